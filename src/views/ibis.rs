use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::char::model::{Column, IbisFile, IbisModel, IvTable, ModelType, Ramp, Waveform};

pub const FILE_NAME: &str = "wholepad_sg13g2_io.ibs";

/// [C Comp Corner] is the newest keyword we write, and IBIS Version 7.0 holds it.
pub const VERSION: &str = "7.0";

const SOURCE: &str = "wholepad, from ngspice runs of the IHP SG13G2 io netlist";

// IBIS Version 7.0, section 3, General Syntax Rules and Guidelines.
const LINE_LENGTH: usize = 120;
const FILE_BASE_NAME: usize = 40;
const FILE_EXTENSION: &str = "ibs";
const SCALES: [(char, i32); 9] =
    [('T', 12), ('G', 9), ('M', 6), ('k', 3), ('m', -3), ('u', -6), ('n', -9), ('p', -12), ('f', -15)];

// IBIS Version 7.0, section 5, Component Description, [Pin].
const PIN_NAME: usize = 5;
const SIGNAL_NAME: usize = 40;
const PIN_RESERVED: [&str; 3] = ["POWER", "GND", "NC"];

// IBIS Version 7.0, section 6, Model Statement, [Model], and the I-V table keywords.
const MODEL_NAME: usize = 40;
const IV_ROWS: usize = 100;

// IBIS Version 7.0, section 6, Model Statement, [Rising Waveform] and [Falling Waveform].
pub const WAVEFORM_ROWS: usize = 1000;
const WAVEFORMS: [&str; 2] = ["Rising Waveform", "Falling Waveform"];

const POWER_PIN: &str = "iovdd";
const GROUND_PIN: &str = "iovss";

const ENABLE: &str = "Active-High";

const TABLES: [&str; 4] = ["Pulldown", "Pullup", "GND Clamp", "POWER Clamp"];

pub fn path(build: &Path) -> PathBuf {
    build.join("ibis").join(FILE_NAME)
}

pub fn write(file: &IbisFile) -> Result<String> {
    check(file)?;

    let mut out = String::new();
    for line in &file.comment {
        out.push_str(&comment(line));
    }

    // Header
    writeln!(out, "{:<20}{VERSION}", "[IBIS Ver]").unwrap();
    writeln!(out, "{:<20}{}", "[File Name]", file.file_name).unwrap();
    writeln!(out, "{:<20}{}", "[File Rev]", file.file_rev).unwrap();
    writeln!(out, "{:<20}{SOURCE}", "[Source]").unwrap();
    out.push_str("[Notes]\n");
    for line in &file.notes {
        writeln!(out, "{line}").unwrap();
    }

    // Component
    out.push_str("|\n");
    writeln!(out, "{:<20}{}", "[Component]", file.component).unwrap();
    writeln!(out, "{:<20}{}", "[Manufacturer]", file.manufacturer).unwrap();
    out.push_str("[Package]\n");
    out.push_str(&header("variable"));
    for name in ["R_pkg", "L_pkg", "C_pkg"] {
        out.push_str(&row(name, &[0.0; 3]));
    }
    writeln!(out, "{:<8}{:<42}model_name", "[Pin]", "signal_name").unwrap();
    for (pin, name, model) in pins(file) {
        writeln!(out, "{pin:<8}{name:<42}{model}").unwrap();
    }

    for model in &file.models {
        write_model(&mut out, model, file);
    }
    out.push_str("|\n[End]\n");

    // Line rules
    for (number, line) in out.lines().enumerate() {
        ensure!(line.is_ascii(), "line {} holds a character outside ASCII: {line}", number + 1);
        ensure!(
            line.len() <= LINE_LENGTH,
            "line {} is {} characters long, past the {LINE_LENGTH} that IBIS {VERSION} allows: {line}",
            number + 1,
            line.len()
        );
    }
    Ok(out)
}

fn write_model(out: &mut String, model: &IbisModel, file: &IbisFile) {
    out.push_str("|\n");
    writeln!(out, "{:<20}{}", "[Model]", model.name).unwrap();
    writeln!(out, "{:<20}{}", "Model_type", model.model_type.ibis()).unwrap();
    if model.model_type.enables() {
        writeln!(out, "{:<20}{ENABLE}", "Enable").unwrap();
    }
    if let (Some(vinl), Some(vinh)) = (model.vinl, model.vinh) {
        writeln!(out, "Vinl = {}", number(vinl)).unwrap();
        writeln!(out, "Vinh = {}", number(vinh)).unwrap();
    }

    // IBIS puts the smallest C_comp under min and the largest under max, whatever their
    // corners. The corner-paired values go under [C Comp Corner].
    let [typ, ..] = model.c_comp;
    let least = model.c_comp.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = model.c_comp.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    out.push_str(&header("variable"));
    out.push_str(&row("C_comp", &[typ, least, greatest]));
    out.push_str("[C Comp Corner]\n");
    out.push_str(&header("variable"));
    out.push_str(&row("C_comp", &model.c_comp));

    out.push_str(&row("[Temperature Range]", &file.temperature_range));
    out.push_str(&row("[Voltage Range]", &file.voltage_range));

    for (keyword, table) in tables(model) {
        if let Some(table) = table {
            writeln!(out, "[{keyword}]").unwrap();
            out.push_str(&header("voltage"));
            for (index, voltage) in table.voltages.iter().enumerate() {
                let currents = table.currents.each_ref().map(|column| column[index]);
                out.push_str(&row(&number(*voltage), &currents));
            }
        }
    }

    if let Some(ramp) = &model.ramp {
        out.push_str("[Ramp]\n");
        let mut labels = format!("| {:<18}", "variable");
        for column in Column::ALL {
            write!(labels, "{:<26}", column.name()).unwrap();
        }
        writeln!(out, "{}", labels.trim_end()).unwrap();
        for (name, steps) in [("dV/dt_r", &ramp.rise), ("dV/dt_f", &ramp.fall)] {
            let mut text = format!("{name:<20}");
            for (dv, dt) in steps {
                write!(text, "{:<26}", format!("{}/{}", number(*dv), number(*dt))).unwrap();
            }
            writeln!(out, "{}", text.trim_end()).unwrap();
        }
        writeln!(out, "R_load = {}", number(ramp.r_load)).unwrap();
    }

    for (keyword, list) in waveforms(model) {
        for waveform in list {
            writeln!(out, "[{keyword}]").unwrap();
            writeln!(out, "R_fixture = {}", number(waveform.r_fixture)).unwrap();
            for (name, value) in ["V_fixture", "V_fixture_min", "V_fixture_max"].iter().zip(waveform.v_fixture) {
                writeln!(out, "{name} = {}", number(value)).unwrap();
            }
            let mut labels = format!("| {:<18}", "time");
            for column in Column::ALL {
                write!(labels, "{:<14}", format!("V({})", column.name())).unwrap();
            }
            writeln!(out, "{}", labels.trim_end()).unwrap();
            for (index, time) in waveform.times.iter().enumerate() {
                let volts = waveform.volts.each_ref().map(|column| column[index]);
                out.push_str(&row(&number(*time), &volts));
            }
        }
    }
}

fn waveforms(model: &IbisModel) -> [(&'static str, &Vec<Waveform>); 2] {
    [(WAVEFORMS[0], &model.rising), (WAVEFORMS[1], &model.falling)]
}

fn tables(model: &IbisModel) -> [(&'static str, Option<&IvTable>); 4] {
    [
        (TABLES[0], model.pulldown.as_ref()),
        (TABLES[1], model.pullup.as_ref()),
        (TABLES[2], Some(&model.gnd_clamp)),
        (TABLES[3], Some(&model.power_clamp)),
    ]
}

/// The [Pin] rows as pin, signal and model: one signal pin a model, numbered from 1, then
/// the pad ring's supplies.
fn pins(file: &IbisFile) -> Vec<(String, String, String)> {
    let mut rows: Vec<(String, String, String)> = file
        .models
        .iter()
        .enumerate()
        .map(|(index, model)| ((index + 1).to_string(), model.name.clone(), model.name.clone()))
        .collect();
    rows.push((POWER_PIN.to_string(), POWER_PIN.to_string(), "POWER".to_string()));
    rows.push((GROUND_PIN.to_string(), GROUND_PIN.to_string(), "GND".to_string()));
    rows
}

fn comment(line: &str) -> String {
    if line.is_empty() { "|\n".to_string() } else { format!("| {line}\n") }
}

fn header(first: &str) -> String {
    let mut text = format!("| {first:<18}");
    for column in Column::ALL {
        write!(text, "{:<14}", column.name()).unwrap();
    }
    format!("{}\n", text.trim_end())
}

fn row(first: &str, values: &[f64]) -> String {
    let mut text = format!("{first:<20}");
    for value in values {
        write!(text, "{:<14}", number(*value)).unwrap();
    }
    format!("{}\n", text.trim_end())
}

/// Six significant digits with a signed two-digit exponent, as in -1.23457e-02.
pub fn number(value: f64) -> String {
    let value = if value == 0.0 { 0.0 } else { value };
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("{:e} always writes an exponent");
    let exponent: i32 = exponent.parse().expect("{:e} writes an integer exponent");
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{mantissa}e{sign}{:02}", exponent.abs())
}

fn check(file: &IbisFile) -> Result<()> {
    check_file_name(&file.file_name)?;
    ensure!(
        file.file_name == FILE_NAME,
        "[File Name] {} is not {FILE_NAME}, the name the file is written under",
        file.file_name
    );
    for line in &file.comment {
        ensure!(!line.contains(['\n', '\r']), "comment line {line:?} holds a line break");
    }
    check_text("[File Rev]", &file.file_rev)?;
    check_text("[Component]", &file.component)?;
    check_text("[Manufacturer]", &file.manufacturer)?;
    ensure!(!file.notes.is_empty(), "[Notes] is empty");
    for line in &file.notes {
        ensure!(!line.contains(['\n', '\r', '|']), "[Notes] line {line:?} holds a line break or the comment character");
        ensure!(!line.starts_with('['), "[Notes] line {line:?} would open a keyword");
    }
    for (name, values) in [("[Voltage Range]", &file.voltage_range), ("[Temperature Range]", &file.temperature_range)] {
        ensure!(values.iter().all(|value| value.is_finite()), "{name} holds a value that is not a number: {values:?}");
    }

    ensure!(!file.models.is_empty(), "the file holds no [Model]");
    let mut names = BTreeSet::new();
    for model in &file.models {
        check_name(&model.name)?;
        ensure!(names.insert(model.name.as_str()), "[Model] {} is written twice", model.name);
        check_model(model).with_context(|| format!("[Model] {}", model.name))?;
    }
    for (pin, _, _) in pins(file) {
        check_pin_name(&pin)?;
    }
    Ok(())
}

fn check_pin_name(pin: &str) -> Result<()> {
    ensure!(pin.len() <= PIN_NAME, "pin name {pin} is past the {PIN_NAME} characters that IBIS {VERSION} allows");
    Ok(())
}

/// Lower case, a base name of at most 40 characters and the extension ibs.
pub fn check_file_name(name: &str) -> Result<()> {
    let (base, extension) = name.rsplit_once('.').ok_or_else(|| anyhow!("[File Name] {name} has no extension"))?;
    ensure!(name == name.to_lowercase(), "[File Name] {name} is not lower case, as IBIS {VERSION} requires");
    ensure!(
        extension == FILE_EXTENSION,
        "[File Name] {name} does not end in .{FILE_EXTENSION}, as IBIS {VERSION} requires of a component file"
    );
    ensure!(
        base.len() <= FILE_BASE_NAME,
        "[File Name] {name} has a base name of {} characters, past the {FILE_BASE_NAME} that IBIS {VERSION} allows",
        base.len()
    );
    ensure!(!base.is_empty() && !name.contains(char::is_whitespace), "[File Name] {name:?} is empty or holds a blank");
    Ok(())
}

/// The name of a model, which is also the signal name of its pin.
fn check_name(name: &str) -> Result<()> {
    ensure!(!name.is_empty() && !name.contains(char::is_whitespace), "model name {name:?} is empty or holds a blank");
    ensure!(!name.contains(['|', '[', ']']), "model name {name} holds a comment or keyword character");
    ensure!(
        !PIN_RESERVED.iter().any(|reserved| reserved.eq_ignore_ascii_case(name)),
        "model name {name} is a word that [Pin] reserves"
    );
    ensure!(
        name.len() <= MODEL_NAME,
        "model name {name} has {} characters, past the {MODEL_NAME} that IBIS {VERSION} allows",
        name.len()
    );
    ensure!(
        name.len() <= SIGNAL_NAME,
        "signal name {name} has {} characters, past the {SIGNAL_NAME} that IBIS {VERSION} allows",
        name.len()
    );
    Ok(())
}

fn check_text(keyword: &str, text: &str) -> Result<()> {
    ensure!(!text.is_empty(), "{keyword} is empty");
    ensure!(text.trim() == text, "{keyword} {text:?} begins or ends with a blank");
    ensure!(!text.contains(['\n', '\r', '|']), "{keyword} {text:?} holds a line break or the comment character");
    Ok(())
}

fn check_model(model: &IbisModel) -> Result<()> {
    let kind = model.model_type.ibis();
    ensure!(model.c_comp.iter().all(|value| value.is_finite()), "C_comp holds a value that is not a number");

    // Thresholds
    let receives = model.model_type.receives();
    for (name, value) in [("Vinl", model.vinl), ("Vinh", model.vinh)] {
        match value {
            Some(value) if receives => ensure!(value.is_finite(), "{name} is not a number"),
            Some(_) => bail!("{name} is given for a Model_type {kind}, which has no receiver"),
            None if receives => bail!("{name} is missing, which Model_type {kind} needs"),
            None => {}
        }
    }

    // Tables
    let drives = model.model_type.drives();
    for (keyword, table) in tables(model) {
        let needed = drives || keyword.contains("Clamp");
        match (table, needed) {
            (Some(table), true) => check_table(table).with_context(|| format!("[{keyword}]"))?,
            (Some(_), false) => bail!("[{keyword}] is given for a Model_type {kind}, which has no driver"),
            (None, true) => bail!("[{keyword}] is missing, which Model_type {kind} needs"),
            (None, false) => {}
        }
    }

    // Ramp
    match (&model.ramp, drives) {
        (Some(ramp), true) => {
            for (dv, dt) in ramp.rise.iter().chain(&ramp.fall) {
                ensure!(dv.is_finite() && *dv > 0.0, "[Ramp] dV {dv} is not a positive number");
                ensure!(dt.is_finite() && *dt > 0.0, "[Ramp] dt {dt} is not a positive number");
            }
            ensure!(ramp.r_load.is_finite() && ramp.r_load > 0.0, "[Ramp] R_load {} is not positive", ramp.r_load);
        }
        (Some(_), false) => bail!("[Ramp] is given for a Model_type {kind}, which has no driver"),
        (None, true) => bail!("[Ramp] is missing, which Model_type {kind} needs"),
        (None, false) => {}
    }

    // Waveforms
    for (keyword, list) in waveforms(model) {
        match (list.is_empty(), drives) {
            (false, true) => {
                for (index, waveform) in list.iter().enumerate() {
                    check_waveform(waveform).with_context(|| format!("[{keyword}] {} of {}", index + 1, list.len()))?;
                }
            }
            (false, false) => bail!("[{keyword}] is given for a Model_type {kind}, which has no driver"),
            (true, true) => bail!("[{keyword}] is missing, which Model_type {kind} needs"),
            (true, false) => {}
        }
    }
    Ok(())
}

fn check_waveform(waveform: &Waveform) -> Result<()> {
    ensure!(
        waveform.r_fixture.is_finite() && waveform.r_fixture > 0.0,
        "R_fixture {} is not a positive number",
        waveform.r_fixture
    );
    ensure!(waveform.v_fixture.iter().all(|value| value.is_finite()), "V_fixture holds a value that is not a number");
    let rows = waveform.times.len();
    ensure!(rows >= 2, "{rows} rows, fewer than the 2 that IBIS {VERSION} needs");
    ensure!(rows <= WAVEFORM_ROWS, "{rows} rows, past the {WAVEFORM_ROWS} that IBIS {VERSION} allows");
    ensure!(
        waveform.times.iter().all(|time| time.is_finite()) && waveform.times.windows(2).all(|pair| pair[0] < pair[1]),
        "the times do not rise from row to row"
    );
    for (column, volts) in Column::ALL.iter().zip(&waveform.volts) {
        ensure!(volts.len() == rows, "the {} column has {} voltages for {rows} times", column.name(), volts.len());
        if let Some(index) = volts.iter().position(|volt| !volt.is_finite()) {
            bail!("row {} has no {} voltage, and every row of ours is simulated", index + 1, column.name());
        }
    }
    Ok(())
}

fn check_table(table: &IvTable) -> Result<()> {
    let rows = table.voltages.len();
    ensure!(rows >= 2, "{rows} rows, fewer than the 2 that IBIS {VERSION} needs");
    ensure!(rows <= IV_ROWS, "{rows} rows, past the {IV_ROWS} that IBIS {VERSION} allows");
    for (column, currents) in Column::ALL.iter().zip(&table.currents) {
        ensure!(
            currents.len() == rows,
            "the {} column has {} currents for {rows} voltages",
            column.name(),
            currents.len()
        );
    }
    for (index, voltage) in table.voltages.iter().enumerate() {
        ensure!(voltage.is_finite(), "row {} has a voltage that is not a number", index + 1);
        for (column, currents) in Column::ALL.iter().zip(&table.currents) {
            if currents[index].is_finite() {
                continue;
            }
            // IBIS allows NA inside a table, but every row of ours is simulated.
            let rule = if index == 0 || index + 1 == rows {
                format!("IBIS {VERSION} allows no NA in the first or last row")
            } else {
                "every row of ours is simulated".to_string()
            };
            bail!("row {} has no {} current at {} V, and {rule}", index + 1, column.name(), number(*voltage));
        }
    }
    Ok(())
}

/// Values that IBIS expects ordered as min weakest and max strongest but that are not, one
/// sentence each. The file is written with them as measured. C_comp is left out, since IBIS
/// orders it by size and the writer does so.
pub fn disorder(file: &IbisFile) -> Vec<String> {
    let mut found = Vec::new();
    let columns = |values: &[f64; 3], unit: &str| {
        Column::ALL
            .iter()
            .zip(values)
            .map(|(column, value)| format!("{} {} {unit}", column.name(), number(*value)))
            .collect::<Vec<_>>()
            .join(", ")
    };

    let [typ, min, max] = file.voltage_range;
    if !(min <= typ && typ <= max) {
        found.push(format!(
            "[Voltage Range] holds {}, where IBIS expects min lowest and max highest",
            columns(&file.voltage_range, "V")
        ));
    }

    // A CMOS driver is weakest when hot.
    let [typ, min, max] = file.temperature_range;
    if !(min >= typ && typ >= max) {
        found.push(format!(
            "[Temperature Range] holds {}, where IBIS expects min hottest and max coldest for CMOS",
            columns(&file.temperature_range, "C")
        ));
    }

    // Drive strength is the current at the typ supply in the table's own reference, where the
    // driver pulls the pad from the opposite rail.
    let supply = file.voltage_range[0];
    for model in &file.models {
        for (keyword, table) in [(TABLES[0], &model.pulldown), (TABLES[1], &model.pullup)] {
            let Some(table) = table else { continue };
            let Some(index) = nearest(&table.voltages, supply) else { continue };
            let currents = table.currents.each_ref().map(|column| column.get(index).copied().unwrap_or(f64::NAN));
            let [typ, min, max] = currents.map(f64::abs);
            if !(min <= typ && typ <= max) {
                found.push(format!(
                    "{} [{keyword}] at {} V holds {}, where IBIS expects min weakest and max strongest",
                    model.name,
                    number(table.voltages[index]),
                    columns(&currents, "A")
                ));
            }
        }
    }
    found
}

/// The first index of the voltage nearest `target`.
fn nearest(voltages: &[f64], target: f64) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, voltage) in voltages.iter().enumerate() {
        let distance = (voltage - target).abs();
        if best.is_none_or(|(_, least)| distance < least) {
            best = Some((index, distance));
        }
    }
    best.map(|(index, _)| index)
}

/// One keyword line and the lines below it up to the next keyword, comments left out.
struct Section<'a> {
    keyword: &'a str,
    argument: &'a str,
    line: usize,
    body: Vec<(usize, &'a str)>,
}

/// Reads a file as [write] writes it and fails on anything else.
pub fn read(text: &str) -> Result<IbisFile> {
    let mut comment = Vec::new();
    let mut sections: Vec<Section> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if let Some(rest) = line.strip_prefix('|') {
            if sections.is_empty() {
                comment.push(rest.strip_prefix(' ').unwrap_or(rest).to_string());
            }
            continue;
        }
        if let Some(rest) = line.strip_prefix('[') {
            let (keyword, argument) = rest
                .split_once(']')
                .ok_or_else(|| anyhow!("line {number}: keyword without a closing bracket: {line}"))?;
            ensure!(
                TABLES.contains(&keyword) || WAVEFORMS.contains(&keyword) || KEYWORDS.contains(&keyword),
                "line {number}: [{keyword}] is not a keyword we write"
            );
            sections.push(Section { keyword, argument: argument.trim(), line: number, body: Vec::new() });
            continue;
        }
        match sections.last_mut() {
            Some(section) => section.body.push((number, line)),
            None => bail!("line {number}: text before [IBIS Ver] that is not a comment: {line}"),
        }
    }

    let mut sections = sections.into_iter().peekable();
    let mut next = |keyword: &str| -> Result<Section> {
        let section = sections.next().ok_or_else(|| anyhow!("the file ends before [{keyword}]"))?;
        ensure!(section.keyword == keyword, "line {}: [{}] where [{keyword}] belongs", section.line, section.keyword);
        Ok(section)
    };

    // Header
    let version = next("IBIS Ver")?;
    ensure!(version.argument == VERSION, "line {}: IBIS version {}, not {VERSION}", version.line, version.argument);
    no_body(&version)?;
    let name = next("File Name")?;
    no_body(&name)?;
    let revision = next("File Rev")?;
    ensure!(!revision.argument.is_empty(), "line {}: [File Rev] is empty", revision.line);
    no_body(&revision)?;
    let source = next("Source")?;
    ensure!(source.argument == SOURCE, "line {}: [Source] {:?}, not {SOURCE:?}", source.line, source.argument);
    no_body(&source)?;
    let notes = next("Notes")?;
    ensure!(notes.argument.is_empty(), "line {}: text on the [Notes] line", notes.line);
    let notes: Vec<String> = notes.body.iter().map(|(_, line)| line.to_string()).collect();

    // Component
    let component = next("Component")?;
    no_body(&component)?;
    let manufacturer = next("Manufacturer")?;
    no_body(&manufacturer)?;
    let package = next("Package")?;
    let rows = values(&package)?;
    let names: Vec<&str> = rows.iter().map(|(_, name, _)| *name).collect();
    ensure!(names == ["R_pkg", "L_pkg", "C_pkg"], "line {}: [Package] holds {names:?}", package.line);
    for (number, name, values) in &rows {
        ensure!(values.len() == 3 && values.iter().all(|value| *value == 0.0), "line {number}: {name} is not zero");
    }
    let pin = next("Pin")?;
    let split: Vec<&str> = pin.argument.split_whitespace().collect();
    ensure!(split == ["signal_name", "model_name"], "line {}: [Pin] heads {:?}", pin.line, pin.argument);
    let mut pin_rows = Vec::new();
    for (number, line) in pin.body.iter().filter(|(_, line)| !line.trim().is_empty()) {
        match line.split_whitespace().collect::<Vec<_>>()[..] {
            [pin, signal, model] => pin_rows.push((*number, pin, signal, model)),
            _ => bail!("line {number}: a [Pin] row needs a pin, a signal and a model: {line}"),
        }
    }

    // Models
    let mut models = Vec::new();
    let mut ranges: Option<Ranges> = None;
    loop {
        let section = sections.next().ok_or_else(|| anyhow!("the file ends without [End]"))?;
        match section.keyword {
            "Model" => {}
            "End" => {
                no_body(&section)?;
                ensure!(section.argument.is_empty(), "line {}: text on the [End] line", section.line);
                break;
            }
            other => bail!("line {}: [{other}] outside a [Model]", section.line),
        }
        let mut keywords = Vec::new();
        while let Some(below) = sections.next_if(|below| !matches!(below.keyword, "Model" | "End")) {
            keywords.push(below);
        }
        let (model, read_ranges) =
            read_model(&section, keywords).with_context(|| format!("[Model] {}", section.argument))?;
        match ranges {
            None => ranges = Some(read_ranges),
            Some(first) => ensure!(
                first == read_ranges,
                "line {}: [Model] {} has other voltage or temperature ranges than the first model",
                section.line,
                model.name
            ),
        }
        models.push(model);
    }
    if let Some(extra) = sections.next() {
        bail!("line {}: [{}] after [End]", extra.line, extra.keyword);
    }
    let (voltage_range, temperature_range) = ranges.ok_or_else(|| anyhow!("the file holds no [Model]"))?;

    let file = IbisFile {
        file_name: name.argument.to_string(),
        file_rev: revision.argument.to_string(),
        component: component.argument.to_string(),
        manufacturer: manufacturer.argument.to_string(),
        comment,
        notes,
        voltage_range,
        temperature_range,
        models,
    };

    // Pins
    let expected = pins(&file);
    ensure!(
        pin_rows.len() == expected.len(),
        "line {}: [Pin] has {} rows for {} models and 2 supplies",
        pin.line,
        pin_rows.len(),
        file.models.len()
    );
    for ((number, pin, signal, model), (want_pin, want_signal, want_model)) in pin_rows.iter().zip(&expected) {
        ensure!(
            (*pin, *signal, *model) == (want_pin.as_str(), want_signal.as_str(), want_model.as_str()),
            "line {number}: [Pin] row {pin} {signal} {model}, where we write {want_pin} {want_signal} {want_model}"
        );
    }
    Ok(file)
}

/// [Voltage Range] and [Temperature Range] of one model.
type Ranges = ([f64; 3], [f64; 3]);

/// Every keyword we write but the table keywords.
const KEYWORDS: [&str; 15] = [
    "IBIS Ver",
    "File Name",
    "File Rev",
    "Source",
    "Notes",
    "Component",
    "Manufacturer",
    "Package",
    "Pin",
    "Model",
    "C Comp Corner",
    "Temperature Range",
    "Voltage Range",
    "Ramp",
    "End",
];

fn read_model(section: &Section, keywords: Vec<Section>) -> Result<(IbisModel, Ranges)> {
    let name = section.argument.to_string();

    // Subparameters
    let mut model_type = None;
    let mut enable = None;
    let mut vinl = None;
    let mut vinh = None;
    let mut c_comp = None;
    for (number, line) in section.body.iter().filter(|(_, line)| !line.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let repeated = || anyhow!("line {number}: {} given twice", words[0]);
        match words[..] {
            ["Model_type", kind] => {
                let kind = [ModelType::Input, ModelType::Output, ModelType::ThreeState, ModelType::InputOutput]
                    .into_iter()
                    .find(|model_type| model_type.ibis() == kind)
                    .ok_or_else(|| anyhow!("line {number}: Model_type {kind} is not one we write"))?;
                ensure!(model_type.replace(kind).is_none(), repeated());
            }
            ["Enable", polarity] => {
                ensure!(polarity == ENABLE, "line {number}: Enable {polarity}, not {ENABLE}");
                ensure!(enable.replace(*number).is_none(), repeated());
            }
            ["Vinl", "=", value] => ensure!(vinl.replace(scalar(value, *number)?).is_none(), repeated()),
            ["Vinh", "=", value] => ensure!(vinh.replace(scalar(value, *number)?).is_none(), repeated()),
            ["C_comp", ..] => ensure!(c_comp.replace(three(&words, *number)?).is_none(), repeated()),
            _ => bail!("line {number}: not a subparameter we write: {line}"),
        }
    }
    let model_type = model_type.ok_or_else(|| anyhow!("line {}: no Model_type", section.line))?;
    let c_comp = c_comp.ok_or_else(|| anyhow!("line {}: no C_comp", section.line))?;
    ensure!(
        enable.is_some() == model_type.enables(),
        "line {}: Enable is {} for Model_type {}",
        section.line,
        if enable.is_some() { "given" } else { "missing" },
        model_type.ibis()
    );
    ensure!(
        vinl.is_some() == model_type.receives() && vinh.is_some() == model_type.receives(),
        "line {}: Vinl and Vinh must be given exactly for a receiver, and Model_type is {}",
        section.line,
        model_type.ibis()
    );

    // Keywords
    let mut corner = None;
    let mut temperature = None;
    let mut voltage = None;
    let mut tables: [Option<IvTable>; 4] = Default::default();
    let mut ramp = None;
    let mut rising = Vec::new();
    let mut falling = Vec::new();
    for below in keywords {
        let repeated = || anyhow!("line {}: [{}] given twice", below.line, below.keyword);
        match below.keyword {
            "C Comp Corner" => {
                ensure!(below.argument.is_empty(), "line {}: text on the [C Comp Corner] line", below.line);
                let rows = values(&below)?;
                let [(_, "C_comp", values)] = &rows[..] else {
                    bail!("line {}: [C Comp Corner] must hold one C_comp row", below.line);
                };
                let values: [f64; 3] =
                    values[..].try_into().map_err(|_| anyhow!("line {}: C_comp needs three values", below.line))?;
                ensure!(corner.replace(values).is_none(), repeated());
            }
            "Ramp" => {
                ensure!(below.argument.is_empty(), "line {}: text on the [Ramp] line", below.line);
                ensure!(ramp.replace(read_ramp(&below)?).is_none(), repeated());
            }
            "Rising Waveform" | "Falling Waveform" => {
                ensure!(below.argument.is_empty(), "line {}: text on the [{}] line", below.line, below.keyword);
                let waveform = read_waveform(&below)?;
                if below.keyword == WAVEFORMS[0] { rising.push(waveform) } else { falling.push(waveform) }
            }
            "Temperature Range" | "Voltage Range" => {
                no_body(&below)?;
                let words: Vec<&str> = std::iter::once("").chain(below.argument.split_whitespace()).collect();
                let values = three(&words, below.line)?;
                let slot = if below.keyword == "Voltage Range" { &mut voltage } else { &mut temperature };
                ensure!(slot.replace(values).is_none(), repeated());
            }
            table => {
                let index = TABLES
                    .iter()
                    .position(|name| *name == table)
                    .ok_or_else(|| anyhow!("line {}: [{table}] does not belong in a [Model]", below.line))?;
                ensure!(below.argument.is_empty(), "line {}: text on the [{table}] line", below.line);
                ensure!(tables[index].replace(read_table(&below)?).is_none(), repeated());
            }
        }
    }
    let corner = corner.ok_or_else(|| anyhow!("line {}: no [C Comp Corner]", section.line))?;
    let least = corner.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = corner.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    ensure!(
        c_comp == [corner[0], least, greatest],
        "line {}: C_comp {c_comp:?} is not [C Comp Corner] {corner:?} in size order",
        section.line
    );
    let temperature = temperature.ok_or_else(|| anyhow!("line {}: no [Temperature Range]", section.line))?;
    let voltage = voltage.ok_or_else(|| anyhow!("line {}: no [Voltage Range]", section.line))?;

    let [pulldown, pullup, gnd_clamp, power_clamp] = tables;
    let drives = model_type.drives();
    for (keyword, table) in TABLES.iter().zip([&pulldown, &pullup]) {
        ensure!(
            table.is_some() == drives,
            "line {}: [{keyword}] is {} for Model_type {}",
            section.line,
            if table.is_some() { "given" } else { "missing" },
            model_type.ibis()
        );
    }
    let gnd_clamp = gnd_clamp.ok_or_else(|| anyhow!("line {}: no [GND Clamp]", section.line))?;
    let power_clamp = power_clamp.ok_or_else(|| anyhow!("line {}: no [POWER Clamp]", section.line))?;
    ensure!(
        ramp.is_some() == drives,
        "line {}: [Ramp] is {} for Model_type {}",
        section.line,
        if ramp.is_some() { "given" } else { "missing" },
        model_type.ibis()
    );
    for (keyword, list) in WAVEFORMS.iter().zip([&rising, &falling]) {
        ensure!(
            list.is_empty() != drives,
            "line {}: [{keyword}] is {} for Model_type {}",
            section.line,
            if list.is_empty() { "missing" } else { "given" },
            model_type.ibis()
        );
    }

    let model = IbisModel {
        name,
        model_type,
        c_comp: corner,
        vinl,
        vinh,
        pulldown,
        pullup,
        gnd_clamp,
        power_clamp,
        ramp,
        rising,
        falling,
    };
    Ok((model, (voltage, temperature)))
}

fn read_table(section: &Section) -> Result<IvTable> {
    let mut voltages = Vec::new();
    let mut currents: [Vec<f64>; 3] = Default::default();
    for (number, line) in section.body.iter().filter(|(_, line)| !line.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        ensure!(
            words.len() == 4,
            "line {number}: [{}] row of {} columns, where a voltage and three currents belong: {line}",
            section.keyword,
            words.len()
        );
        voltages.push(scalar(words[0], *number)?);
        for (column, word) in currents.iter_mut().zip(&words[1..]) {
            column.push(scalar(word, *number)?);
        }
    }
    ensure!(voltages.len() >= 2, "line {}: [{}] has {} rows", section.line, section.keyword, voltages.len());
    Ok(IvTable { voltages, currents })
}

fn read_ramp(section: &Section) -> Result<Ramp> {
    let mut rise = None;
    let mut fall = None;
    let mut r_load = None;
    for (number, line) in section.body.iter().filter(|(_, line)| !line.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let repeated = || anyhow!("line {number}: {} given twice", words[0]);
        match words[..] {
            [name @ ("dV/dt_r" | "dV/dt_f"), typ, min, max] => {
                let mut steps = [(0.0, 0.0); 3];
                for (step, word) in steps.iter_mut().zip([typ, min, max]) {
                    let (dv, dt) = word.split_once('/').ok_or_else(|| anyhow!("line {number}: {word} is not dV/dt"))?;
                    *step = (scalar(dv, *number)?, scalar(dt, *number)?);
                }
                let slot = if name == "dV/dt_r" { &mut rise } else { &mut fall };
                ensure!(slot.replace(steps).is_none(), repeated());
            }
            ["R_load", "=", value] => ensure!(r_load.replace(scalar(value, *number)?).is_none(), repeated()),
            _ => bail!("line {number}: not a [Ramp] row we write: {line}"),
        }
    }
    Ok(Ramp {
        rise: rise.ok_or_else(|| anyhow!("line {}: [Ramp] has no dV/dt_r", section.line))?,
        fall: fall.ok_or_else(|| anyhow!("line {}: [Ramp] has no dV/dt_f", section.line))?,
        r_load: r_load.ok_or_else(|| anyhow!("line {}: [Ramp] has no R_load", section.line))?,
    })
}

fn read_waveform(section: &Section) -> Result<Waveform> {
    let keyword = section.keyword;
    let mut r_fixture = None;
    let mut v_fixture: [Option<f64>; 3] = [None; 3];
    let mut times = Vec::new();
    let mut volts: [Vec<f64>; 3] = Default::default();
    for (number, line) in section.body.iter().filter(|(_, line)| !line.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let repeated = || anyhow!("line {number}: {} given twice", words[0]);
        match words[..] {
            ["R_fixture", "=", value] => ensure!(r_fixture.replace(scalar(value, *number)?).is_none(), repeated()),
            [name @ ("V_fixture" | "V_fixture_min" | "V_fixture_max"), "=", value] => {
                let slot = match name {
                    "V_fixture" => 0,
                    "V_fixture_min" => 1,
                    _ => 2,
                };
                ensure!(v_fixture[slot].replace(scalar(value, *number)?).is_none(), repeated());
            }
            [time, typ, min, max] if !words.contains(&"=") => {
                times.push(scalar(time, *number)?);
                for (column, word) in volts.iter_mut().zip([typ, min, max]) {
                    column.push(scalar(word, *number)?);
                }
            }
            _ => bail!("line {number}: not a [{keyword}] row we write, where a time and three voltages belong: {line}"),
        }
    }
    let missing = |name: &str| anyhow!("line {}: [{keyword}] has no {name}", section.line);
    let r_fixture = r_fixture.ok_or_else(|| missing("R_fixture"))?;
    let [typ, min, max] = v_fixture;
    let v_fixture = [
        typ.ok_or_else(|| missing("V_fixture"))?,
        min.ok_or_else(|| missing("V_fixture_min"))?,
        max.ok_or_else(|| missing("V_fixture_max"))?,
    ];
    let rows = times.len();
    ensure!(
        (2..=WAVEFORM_ROWS).contains(&rows),
        "line {}: [{keyword}] has {rows} rows, where IBIS {VERSION} allows 2 to {WAVEFORM_ROWS}",
        section.line
    );
    Ok(Waveform { r_fixture, v_fixture, times, volts })
}

/// The rows below a keyword as a name and its values.
fn values<'a>(section: &Section<'a>) -> Result<Vec<(usize, &'a str, Vec<f64>)>> {
    let mut rows = Vec::new();
    for (number, line) in section.body.iter().filter(|(_, line)| !line.trim().is_empty()) {
        let mut words = line.split_whitespace();
        let name = words.next().expect("a line that is not blank has a word");
        let values = words.map(|word| scalar(word, *number)).collect::<Result<Vec<_>>>()?;
        rows.push((*number, name, values));
    }
    Ok(rows)
}

/// The three values after the first word.
fn three(words: &[&str], number: usize) -> Result<[f64; 3]> {
    match words {
        [_, typ, min, max] => Ok([scalar(typ, number)?, scalar(min, number)?, scalar(max, number)?]),
        _ => bail!("line {number}: {} values, where typ, min and max belong", words.len().saturating_sub(1)),
    }
}

fn no_body(section: &Section) -> Result<()> {
    match section.body.iter().find(|(_, line)| !line.trim().is_empty()) {
        Some((number, line)) => bail!("line {number}: text below [{}]: {line}", section.keyword),
        None => Ok(()),
    }
}

/// A number as IBIS writes it, with at most one scaling letter after it.
fn scalar(word: &str, number: usize) -> Result<f64> {
    let digits = word.trim_end_matches(|letter: char| letter.is_ascii_alphabetic());
    let suffix = &word[digits.len()..];
    let text = match suffix.chars().collect::<Vec<_>>()[..] {
        [] => digits.to_string(),
        [letter] => match SCALES.iter().find(|(scale, _)| *scale == letter) {
            Some((_, exponent)) => format!("{digits}e{exponent}"),
            None => bail!("line {number}: {word} ends in {suffix}, which is no IBIS scaling letter"),
        },
        _ => bail!("line {number}: {word} ends in {suffix}, which we do not read"),
    };
    let value: f64 = text.parse().map_err(|_| anyhow!("line {number}: {word} is not a number"))?;
    ensure!(value.is_finite(), "line {number}: {word} is not a finite number");
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Hands out values that differ from every earlier one in their printed digits, with more
    /// digits than the file prints.
    struct Values(u32);

    impl Values {
        fn next(&mut self, scale: f64) -> f64 {
            self.0 += 1;
            scale * (1.0 + f64::from(self.0) * 0.01234567891)
        }
    }

    /// A resistor-like table whose min column is weakest and max column strongest.
    fn made_up_table(values: &mut Values, rows: usize) -> IvTable {
        let voltages: Vec<f64> = (0..rows).map(|row| -3.6 + 2.7 * row as f64 + values.next(1e-3)).collect();
        let mut column = |conductance: f64| {
            voltages.iter().map(|voltage| voltage * conductance + values.next(1e-6)).collect::<Vec<_>>()
        };
        let currents = [column(0.01), column(0.008), column(0.012)];
        IvTable { voltages, currents }
    }

    fn made_up_model(values: &mut Values, name: &str, model_type: ModelType) -> IbisModel {
        let [least, middle, greatest] = [values.next(1e-13), values.next(1e-13), values.next(1e-13)];
        let c_comp = [middle, greatest, least];
        let (vinl, vinh) = if model_type.receives() {
            (Some(0.9 + values.next(1e-3)), Some(2.1 + values.next(1e-3)))
        } else {
            (None, None)
        };
        let drives = model_type.drives();
        IbisModel {
            name: name.to_string(),
            model_type,
            c_comp,
            vinl,
            vinh,
            pulldown: drives.then(|| made_up_table(values, 5)),
            pullup: drives.then(|| made_up_table(values, 5)),
            gnd_clamp: made_up_table(values, 5),
            power_clamp: made_up_table(values, 5),
            ramp: drives.then(|| Ramp {
                rise: [(), (), ()].map(|_| (1.9 + values.next(1e-3), 4e-10 + values.next(1e-13))),
                fall: [(), (), ()].map(|_| (1.8 + values.next(1e-3), 3e-10 + values.next(1e-13))),
                r_load: 50.0,
            }),
            rising: if drives {
                vec![made_up_waveform(values, 0.1), made_up_waveform(values, 3.2)]
            } else {
                Vec::new()
            },
            falling: if drives {
                vec![made_up_waveform(values, 0.1), made_up_waveform(values, 3.2)]
            } else {
                Vec::new()
            },
        }
    }

    /// A waveform of 6 rows into a fixture near `rail`, in V.
    fn made_up_waveform(values: &mut Values, rail: f64) -> Waveform {
        let r_fixture = 50.0 + values.next(1.0);
        let v_fixture = [(), (), ()].map(|_| rail + values.next(1e-2));
        let times: Vec<f64> = (0..6).map(|row| -1.25e-11 + 2e-10 * row as f64 + values.next(1e-11)).collect();
        let volts = [(), (), ()].map(|_| (0..6).map(|row| 0.5 * row as f64 + values.next(0.1)).collect());
        Waveform { r_fixture, v_fixture, times, volts }
    }

    /// One model of each type with every value different.
    fn made_up() -> IbisFile {
        let mut values = Values(0);
        IbisFile {
            file_name: FILE_NAME.to_string(),
            file_rev: "0.1".to_string(),
            component: "wholepad_sg13g2_io".to_string(),
            manufacturer: "wholepad project".to_string(),
            comment: vec![
                "Generated by the test views::ibis::tests::sample_is_what_the_writer_writes of wholepad.".to_string(),
                "Every value is made up for the writer's tests. Do not edit by hand.".to_string(),
                String::new(),
            ],
            notes: vec![
                "This is a die-level model. Its [Package] holds zero parasitics".to_string(),
                "until the package release.".to_string(),
            ],
            voltage_range: [3.3, 3.0, 3.6],
            temperature_range: [25.0, 125.0, -40.0],
            models: vec![
                made_up_model(&mut values, "sg13g2_IOPadIn", ModelType::Input),
                made_up_model(&mut values, "sg13g2_IOPadOut4mA", ModelType::Output),
                made_up_model(&mut values, "sg13g2_IOPadTriOut16mA", ModelType::ThreeState),
                made_up_model(&mut values, "sg13g2_IOPadInOut30mA", ModelType::InputOutput),
            ],
        }
    }

    fn every_value(file: &IbisFile) -> Vec<f64> {
        let mut all: Vec<f64> = file.voltage_range.iter().chain(&file.temperature_range).copied().collect();
        for model in &file.models {
            all.extend(model.c_comp);
            all.extend(model.vinl.iter().chain(&model.vinh));
            if let Some(ramp) = &model.ramp {
                all.extend(ramp.rise.iter().chain(&ramp.fall).flat_map(|(dv, dt)| [*dv, *dt]));
            }
            for waveform in model.rising.iter().chain(&model.falling) {
                all.push(waveform.r_fixture);
                all.extend(waveform.v_fixture);
                all.extend(&waveform.times);
                all.extend(waveform.volts.iter().flatten());
            }
            for table in
                [&model.pulldown, &model.pullup].into_iter().flatten().chain([&model.gnd_clamp, &model.power_clamp])
            {
                all.extend(&table.voltages);
                all.extend(table.currents.iter().flatten());
            }
        }
        all
    }

    /// `file` with every value as the file prints it.
    fn printed(file: &IbisFile) -> IbisFile {
        let round = |value: f64| number(value).parse::<f64>().unwrap();
        let mut file = file.clone();
        file.voltage_range = file.voltage_range.map(round);
        file.temperature_range = file.temperature_range.map(round);
        for model in &mut file.models {
            model.c_comp = model.c_comp.map(round);
            model.vinl = model.vinl.map(round);
            model.vinh = model.vinh.map(round);
            if let Some(ramp) = &mut model.ramp {
                ramp.rise = ramp.rise.map(|(dv, dt)| (round(dv), round(dt)));
                ramp.fall = ramp.fall.map(|(dv, dt)| (round(dv), round(dt)));
            }
            for waveform in model.rising.iter_mut().chain(&mut model.falling) {
                waveform.r_fixture = round(waveform.r_fixture);
                waveform.v_fixture = waveform.v_fixture.map(round);
                waveform
                    .times
                    .iter_mut()
                    .chain(waveform.volts.iter_mut().flatten())
                    .for_each(|value| *value = round(*value));
            }
            let tables = [&mut model.pulldown, &mut model.pullup].into_iter().flatten();
            for table in tables.chain([&mut model.gnd_clamp, &mut model.power_clamp]) {
                table
                    .voltages
                    .iter_mut()
                    .chain(table.currents.iter_mut().flatten())
                    .for_each(|value| *value = round(*value));
            }
        }
        file
    }

    fn error(file: &IbisFile) -> String {
        format!("{:#}", write(file).expect_err("write must fail"))
    }

    fn read_error(text: &str) -> String {
        format!("{:#}", read(text).expect_err("read must fail"))
    }

    fn written() -> String {
        write(&made_up()).unwrap()
    }

    #[test]
    fn numbers_have_six_significant_digits_and_a_two_digit_exponent() {
        assert_eq!(number(0.0), "0.00000e+00");
        assert_eq!(number(-0.0), "0.00000e+00");
        assert_eq!(number(3.3), "3.30000e+00");
        assert_eq!(number(-40.0), "-4.00000e+01");
        assert_eq!(number(0.0123456789), "1.23457e-02");
        assert_eq!(number(-2.36049e-13), "-2.36049e-13");
        assert_eq!(number(9.999999e-5), "1.00000e-04");
        assert_eq!(number(1.5e120), "1.50000e+120");
    }

    #[test]
    fn read_gives_back_what_write_wrote_to_the_printed_digits() {
        let file = made_up();
        let all: Vec<String> = every_value(&file).into_iter().map(number).collect();
        let distinct: BTreeSet<&String> = all.iter().collect();
        assert_eq!(distinct.len(), all.len(), "the made-up file repeats a value");

        let text = write(&file).unwrap();
        let read_back = read(&text).unwrap();
        assert_eq!(read_back, printed(&file));
        assert_eq!(write(&read_back).unwrap(), text);
        assert_ne!(read_back, file, "the made-up values must have more digits than the file prints");
    }

    #[test]
    fn sample_is_what_the_writer_writes() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ibis/sample.ibs");
        let text = written();
        let committed = std::fs::read_to_string(&path).unwrap_or_default();
        if committed != text {
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, &text).unwrap();
            panic!("{} was not what the writer writes, so it is written afresh and must be committed", path.display());
        }
    }

    #[test]
    fn c_comp_goes_by_size_under_model_and_by_corner_under_c_comp_corner() {
        for corner in [[2.36e-13, 2.49e-13, 2.28e-13], [2.36e-13, 2.28e-13, 2.49e-13]] {
            let mut file = made_up();
            file.models[0].c_comp = corner;
            let text = write(&file).unwrap();
            let model = &text[text.find("[Model]").unwrap()..];
            let by_size = model.find("C_comp              2.36000e-13   2.28000e-13   2.49000e-13\n").unwrap();
            let by_corner = format!(
                "[C Comp Corner]\n| variable          typ           min           max\nC_comp              {}   {}   {}\n",
                number(corner[0]),
                number(corner[1]),
                number(corner[2])
            );
            assert!(model.find(&by_corner).unwrap() > by_size, "{model}");
            assert_eq!(read(&text).unwrap().models[0].c_comp, corner);
            assert!(disorder(&file).iter().all(|line| !line.contains("C_comp")));
        }
    }

    #[test]
    fn every_keyword_of_a_model_type_is_written() {
        let text = written();
        let models: Vec<&str> = text.split("[Model]").skip(1).collect();
        assert_eq!(models.len(), 4);
        let has = |model: &str, line: &str| model.lines().any(|written| written.starts_with(line));
        for (model, kind) in models.iter().zip(["Input", "Output", "3-state", "I/O"]) {
            assert!(has(model, &format!("Model_type          {kind}")), "{model}");
            assert_eq!(has(model, "Enable              Active-High"), matches!(kind, "3-state" | "I/O"), "{model}");
            assert_eq!(has(model, "Vinl = ") && has(model, "Vinh = "), matches!(kind, "Input" | "I/O"), "{model}");
            assert_eq!(has(model, "[Pulldown]") && has(model, "[Pullup]"), kind != "Input", "{model}");
            for keyword in ["[C Comp Corner]", "[GND Clamp]", "[POWER Clamp]"] {
                assert!(has(model, keyword), "{model}");
            }
            assert!(has(model, "[Temperature Range] 2.50000e+01   1.25000e+02   -4.00000e+01"), "{model}");
            assert!(has(model, "[Voltage Range]     3.30000e+00   3.00000e+00   3.60000e+00"), "{model}");
        }
        assert!(text.contains("\n[Pin]   signal_name"));
        assert!(text.contains("\niovdd   iovdd                                     POWER\n"));
        assert!(text.contains("\niovss   iovss                                     GND\n"));
        assert!(text.contains("\nR_pkg               0.00000e+00   0.00000e+00   0.00000e+00\n"));
        assert!(!text.contains("NA"));
        assert!(!text.contains("[Date]"));
    }

    #[test]
    fn pin_names_of_5_characters_pass_and_of_6_fail() {
        let text = written();
        let pin = &text[text.find("[Pin]").unwrap()..text.find("[Model]").unwrap()];
        let names: Vec<&str> = pin
            .lines()
            .skip(1)
            .filter(|line| !line.starts_with('|'))
            .map(|line| line.split_whitespace().next().unwrap())
            .collect();
        assert_eq!(names, ["1", "2", "3", "4", "iovdd", "iovss"]);

        // Pins are numbered by model, so only the check itself can be given a longer name.
        check_pin_name("12345").unwrap();
        let error = check_pin_name("123456").unwrap_err().to_string();
        assert!(error.contains("past the 5 characters"), "{error}");
    }

    #[test]
    fn lines_of_120_characters_pass_and_of_121_fail() {
        let mut file = made_up();
        file.comment = vec!["x".repeat(118)];
        let text = write(&file).unwrap();
        assert_eq!(text.lines().next().unwrap().len(), 120);

        file.comment = vec!["x".repeat(119)];
        assert!(error(&file).contains("line 1 is 121 characters long, past the 120"), "{}", error(&file));

        let mut file = made_up();
        file.manufacturer = "m".repeat(100);
        write(&file).unwrap();
        file.manufacturer = "m".repeat(101);
        assert!(error(&file).contains("is 121 characters long"));
    }

    #[test]
    fn a_character_outside_ascii_fails() {
        let mut file = made_up();
        file.notes.push("Currents in \u{b5}A.".to_string());
        assert!(error(&file).contains("outside ASCII"));
    }

    #[test]
    fn model_names_of_40_characters_pass_and_of_41_fail() {
        let mut file = made_up();
        file.models[1].name = format!("sg13g2_{}", "x".repeat(33));
        let text = write(&file).unwrap();
        assert_eq!(read(&text).unwrap().models[1].name.len(), 40);

        file.models[1].name.push('x');
        assert!(error(&file).contains("has 41 characters, past the 40"), "{}", error(&file));

        for name in ["two words", "GND", "power", ""] {
            file.models[1].name = name.to_string();
            write(&file).expect_err(name);
        }
        file.models[1].name = file.models[0].name.clone();
        assert!(error(&file).contains("written twice"));
    }

    #[test]
    fn file_names_follow_the_rules_of_the_version() {
        check_file_name(&format!("{}.ibs", "a".repeat(40))).unwrap();
        let long = format!("{}.ibs", "a".repeat(41));
        assert!(format!("{:#}", check_file_name(&long).unwrap_err()).contains("41 characters, past the 40"));
        for name in ["Wholepad_sg13g2_io.ibs", "wholepad_sg13g2_io.txt", "wholepad_sg13g2_io", "my file.ibs", ".ibs"] {
            check_file_name(name).expect_err(name);
        }

        let mut file = made_up();
        file.file_name = "sample.ibs".to_string();
        assert!(error(&file).contains("not wholepad_sg13g2_io.ibs"));
        assert_eq!(path(Path::new("build")), Path::new("build/ibis/wholepad_sg13g2_io.ibs"));
    }

    #[test]
    fn tables_of_2_to_100_rows_pass_and_others_fail() {
        let table = |rows: usize| IvTable {
            voltages: (0..rows).map(|row| row as f64 * 0.05).collect(),
            currents: [0.0, 1.0, 2.0].map(|offset| (0..rows).map(|row| offset + row as f64 * 1e-3).collect()),
        };
        for rows in [2, 100] {
            let mut file = made_up();
            file.models[2].pullup = Some(table(rows));
            assert_eq!(read(&write(&file).unwrap()).unwrap().models[2].pullup.as_ref().unwrap().voltages.len(), rows);
        }
        for (rows, message) in [(1, "1 rows, fewer than the 2"), (101, "101 rows, past the 100")] {
            let mut file = made_up();
            file.models[2].pullup = Some(table(rows));
            let error = error(&file);
            assert!(error.contains("[Model] sg13g2_IOPadTriOut16mA: [Pullup]") && error.contains(message), "{error}");
        }
    }

    #[test]
    fn a_missing_current_fails_in_every_row() {
        for (row, rule) in
            [(0, "no NA in the first or last row"), (2, "every row of ours"), (4, "no NA in the first or last row")]
        {
            let mut file = made_up();
            file.models[0].gnd_clamp.currents[1][row] = f64::NAN;
            let error = error(&file);
            assert!(error.contains(&format!("row {} has no min current", row + 1)) && error.contains(rule), "{error}");
        }
        let mut file = made_up();
        file.models[0].power_clamp.currents[2].pop();
        assert!(error(&file).contains("the max column has 4 currents for 5 voltages"));
    }

    #[test]
    fn each_model_type_needs_its_own_values() {
        type Change = fn(&mut IbisModel);
        let cases: [(usize, Change, &str); 5] = [
            (0, |model| model.pulldown = model.gnd_clamp.clone().into(), "[Pulldown] is given for a Model_type Input"),
            (1, |model| model.pullup = None, "[Pullup] is missing, which Model_type Output needs"),
            (3, |model| model.vinh = None, "Vinh is missing, which Model_type I/O needs"),
            (2, |model| model.vinl = Some(0.8), "Vinl is given for a Model_type 3-state"),
            (1, |model| model.c_comp[2] = f64::INFINITY, "C_comp holds a value that is not a number"),
        ];
        for (index, change, message) in cases {
            let mut file = made_up();
            change(&mut file.models[index]);
            assert!(error(&file).contains(message), "{}", error(&file));
        }
    }

    #[test]
    fn ranges_and_drivers_out_of_order_are_reported_in_either_direction() {
        let file = made_up();
        let ordered = disorder(&file);
        assert!(ordered.iter().all(|line| !line.contains("Range")), "{ordered:?}");

        let mut file = made_up();
        file.voltage_range = [3.3, 3.6, 3.0];
        file.temperature_range = [25.0, -40.0, 125.0];
        let found = disorder(&file);
        assert!(
            found.iter().any(|line| line.starts_with("[Voltage Range] holds typ 3.30000e+00 V, min 3.60000e+00 V"))
        );
        assert!(
            found
                .iter()
                .any(|line| line.starts_with("[Temperature Range] holds typ 2.50000e+01 C, min -4.00000e+01 C"))
        );
        let text = write(&file).unwrap();
        assert!(text.contains("[Voltage Range]     3.30000e+00   3.60000e+00   3.00000e+00"), "written as measured");

        // One driver with min weakest and one with min strongest, each at 3.3 V.
        let mut file = made_up();
        let table = |currents: [f64; 3]| IvTable {
            voltages: vec![0.0, 3.3, 7.2],
            currents: currents.map(|current| vec![0.0, current, current * 1.1]),
        };
        file.models[1].pulldown = Some(table([0.012, 0.008, 0.016]));
        file.models[1].pullup = Some(table([-0.012, -0.008, -0.016]));
        file.models[3].pulldown = Some(table([0.012, 0.016, 0.008]));
        file.models[3].pullup = Some(table([-0.012, -0.016, -0.008]));
        let found = disorder(&file);
        let drivers: Vec<&String> = found.iter().filter(|line| line.contains("[Pull")).collect();
        assert_eq!(drivers.len(), 2, "{found:?}");
        assert!(found.iter().any(|line| line.starts_with(
            "sg13g2_IOPadInOut30mA [Pulldown] at 3.30000e+00 V holds typ 1.20000e-02 A, min 1.60000e-02 A"
        )));
        assert!(found.iter().any(|line| line.starts_with("sg13g2_IOPadInOut30mA [Pullup]")));
        assert!(!found.iter().any(|line| line.starts_with("sg13g2_IOPadOut4mA")), "{found:?}");
    }

    #[test]
    fn the_row_nearest_the_typ_supply_is_taken_from_either_side() {
        assert_eq!(nearest(&[0.0, 3.2, 3.35, 7.2], 3.3), Some(2));
        assert_eq!(nearest(&[0.0, 3.25, 3.4, 7.2], 3.3), Some(1));
        assert_eq!(nearest(&[], 3.3), None);
    }

    #[test]
    fn a_garbled_line_fails() {
        let text = written();
        let cases = [
            ("[GND Clamp]\n", "[GND Clamp\n", "without a closing bracket"),
            ("[IBIS Ver]", "IBIS Ver", "text before [IBIS Ver] that is not a comment"),
            (
                "Model_type          Output",
                "Model_type          Output_ECL",
                "Model_type Output_ECL is not one we write",
            ),
            ("Enable              Active-High", "Enable              Active-Low", "Enable Active-Low, not Active-High"),
            ("[IBIS Ver]          7.0", "[IBIS Ver]          5.1", "IBIS version 5.1, not 7.0"),
            (
                "[Voltage Range]     3.30000e+00   3.00000e+00   3.60000e+00",
                "[Voltage Range]     3.30000e+00   3.00000e+00",
                "2 values, where typ, min and max belong",
            ),
            ("[End]\n", "[End]\n[Model] late\n", "[Model] after [End]"),
            ("[End]\n", "[End]\nstray\n", "text below [End]"),
            ("R_pkg               0.00000e+00", "R_pkg               1.00000e-01", "R_pkg is not zero"),
            (
                "\n1       sg13g2_IOPadIn ",
                "\n7       sg13g2_IOPadIn ",
                "[Pin] row 7 sg13g2_IOPadIn sg13g2_IOPadIn, where we write 1",
            ),
        ];
        for (from, to, message) in cases {
            assert!(text.contains(from), "{from}");
            let error = read(&text.replacen(from, to, 1)).map(|_| panic!("{to:?} was read")).unwrap_err();
            assert!(format!("{error:#}").contains(message), "{from:?}: {error:#}");
        }
        let error = read_error(&text.replace("[End]\n", ""));
        assert!(error.contains("ends without [End]"), "{error}");
    }

    #[test]
    fn a_keyword_we_do_not_write_fails() {
        let text = written().replacen("[GND Clamp]", "[Test Data]\n[GND Clamp]", 1);
        assert!(read_error(&text).contains("[Test Data] is not a keyword we write"));
    }

    #[test]
    fn a_missing_keyword_table_or_column_fails() {
        let text = written();

        // The GND Clamp of the first model, up to the next keyword.
        let start = text.find("[GND Clamp]").unwrap();
        let end = start + text[start..].find("[POWER Clamp]").unwrap();
        let error = read_error(&format!("{}{}", &text[..start], &text[end..]));
        assert!(error.contains("[Model] sg13g2_IOPadIn: line") && error.contains("no [GND Clamp]"), "{error}");

        let start = text.find("[C Comp Corner]").unwrap();
        let end = start + text[start..].find("[Temperature Range]").unwrap();
        assert!(read_error(&format!("{}{}", &text[..start], &text[end..])).contains("no [C Comp Corner]"));

        // The last current of the first row of the first [Pulldown].
        let start = text.find("[Pulldown]").unwrap();
        let row = start + text[start..].find("\n-").unwrap() + 1;
        let end = row + text[row..].find('\n').unwrap();
        let line = &text[row..end];
        let shortened = &line[..line.trim_end().rfind(' ').unwrap()];
        let error = read_error(&format!("{}{}{}", &text[..row], shortened, &text[end..]));
        assert!(error.contains("[Pulldown] row of 3 columns"), "{error}");

        let error = read_error(&text.replacen("Vinh = ", "Vinx = ", 1));
        assert!(error.contains("not a subparameter we write"), "{error}");
        let error = read_error(&text.replacen("Enable              Active-High\n", "", 1));
        assert!(error.contains("Enable is missing for Model_type 3-state"), "{error}");
    }

    #[test]
    fn a_suffix_that_is_no_scaling_letter_fails() {
        assert_eq!(scalar("1.5m", 1).unwrap(), 1.5e-3);
        assert_eq!(scalar("2.2p", 1).unwrap(), 2.2e-12);
        assert_eq!(scalar("4M", 1).unwrap(), 4e6);
        assert!(format!("{:#}", scalar("1.5x", 9).unwrap_err()).contains("line 9: 1.5x ends in x"));
        assert!(format!("{:#}", scalar("1.5mA", 9).unwrap_err()).contains("ends in mA, which we do not read"));
        for word in ["NA", "NaN", "inf", "1.5e", "--1", ""] {
            scalar(word, 1).expect_err(word);
        }

        let text = written();
        let value = "1.25000e+02";
        assert!(read_error(&text.replacen(value, "1.25000e+02V", 1)).contains("ends in V"));
    }

    #[test]
    fn c_comp_and_ranges_that_disagree_fail() {
        let text = written();
        let model = text.find("[Model]").unwrap();
        let line = model + text[model..].find("\nC_comp").unwrap() + 1;
        let end = line + text[line..].find('\n').unwrap();
        let error = read_error(&format!("{}C_comp 1 2 3{}", &text[..line], &text[end..]));
        assert!(error.contains("is not [C Comp Corner]"), "{error}");

        let last = text.rfind("[Temperature Range] 2.50000e+01").unwrap();
        let changed = format!("{}[Temperature Range] 2.70000e+01{}", &text[..last], &text[last + 31..]);
        assert!(read_error(&changed).contains("other voltage or temperature ranges than the first model"));
    }

    #[test]
    fn waveforms_follow_the_ramp_rising_first_with_every_fixture_subparameter() {
        let text = written();
        let start = text.find("sg13g2_IOPadOut4mA\nModel_type").unwrap();
        let model = &text[start..start + text[start..].find("[Model]").unwrap()];
        let at = |keyword: &str| model.find(keyword).unwrap_or_else(|| panic!("{keyword} in {model}"));
        assert!(at("[Ramp]") < at("[Rising Waveform]") && at("[Rising Waveform]") < at("[Falling Waveform]"));
        assert_eq!(model.matches("[Rising Waveform]").count(), 2);
        assert_eq!(model.matches("[Falling Waveform]").count(), 2);
        let rising = &model[at("[Rising Waveform]")..];
        let lines: Vec<&str> = rising.lines().take(6).collect();
        assert!(lines[1].starts_with("R_fixture = 5."), "{lines:?}");
        assert!(lines[2].starts_with("V_fixture = 1.2"), "{lines:?}");
        assert!(lines[3].starts_with("V_fixture_min = "), "{lines:?}");
        assert!(lines[4].starts_with("V_fixture_max = "), "{lines:?}");
        assert_eq!(lines[5], "| time              V(typ)        V(min)        V(max)");
        let input = &text
            [text.find("sg13g2_IOPadIn\nModel_type").unwrap()..text.find("sg13g2_IOPadOut4mA\nModel_type").unwrap()];
        assert!(!input.contains("Waveform]"), "{input}");
    }

    #[test]
    fn waveforms_of_2_to_1000_rows_pass_and_others_fail() {
        let waveform = |rows: usize| Waveform {
            r_fixture: 50.0,
            v_fixture: [0.0; 3],
            times: (0..rows).map(|row| row as f64 * 1e-11).collect(),
            volts: [0.0, 1.0, 2.0].map(|offset| (0..rows).map(|row| offset + row as f64 * 1e-4).collect()),
        };
        for rows in [2, 1000] {
            let mut file = made_up();
            file.models[1].falling[1] = waveform(rows);
            let read_back = read(&write(&file).unwrap()).unwrap();
            assert_eq!(read_back.models[1].falling[1].times.len(), rows);
        }
        for (rows, message) in [(1, "1 rows, fewer than the 2"), (1001, "1001 rows, past the 1000")] {
            let mut file = made_up();
            file.models[1].falling[1] = waveform(rows);
            let error = error(&file);
            assert!(
                error.contains("[Model] sg13g2_IOPadOut4mA: [Falling Waveform] 2 of 2") && error.contains(message),
                "{error}"
            );
        }

        // The reader holds the same limits on a file that was not written by us.
        let mut file = made_up();
        file.models[1].falling[1] = waveform(1000);
        let text = write(&file).unwrap();
        let last = text.find("9.99000e-09").unwrap();
        let line = &text[text[..last].rfind('\n').unwrap() + 1..last + text[last..].find('\n').unwrap() + 1];
        let longer = text.replacen(line, &format!("{line}{}", line.replace("9.99000e-09", "1.00000e-08")), 1);
        assert!(
            read_error(&longer).contains("has 1001 rows, where IBIS 7.0 allows 2 to 1000"),
            "{}",
            read_error(&longer)
        );
    }

    #[test]
    fn a_waveform_that_is_not_a_table_of_ours_fails_to_write() {
        type Change = fn(&mut Waveform);
        let cases: [(Change, &str); 5] = [
            (|waveform| waveform.volts[2].pop().map(|_| ()).unwrap(), "the max column has 5 voltages for 6 times"),
            (|waveform| waveform.volts[1][3] = f64::NAN, "row 4 has no min voltage"),
            (|waveform| waveform.times.swap(1, 2), "the times do not rise"),
            (|waveform| waveform.r_fixture = 0.0, "R_fixture 0 is not a positive number"),
            (|waveform| waveform.v_fixture[0] = f64::INFINITY, "V_fixture holds a value that is not a number"),
        ];
        for (change, message) in cases {
            let mut file = made_up();
            change(&mut file.models[3].rising[0]);
            let error = error(&file);
            assert!(error.contains("[Rising Waveform] 1 of 2") && error.contains(message), "{error}");
        }
        let mut file = made_up();
        file.models[2].falling.clear();
        assert!(error(&file).contains("[Falling Waveform] is missing, which Model_type 3-state needs"));
        let mut file = made_up();
        file.models[0].rising = file.models[1].rising.clone();
        assert!(error(&file).contains("[Rising Waveform] is given for a Model_type Input"));
    }

    #[test]
    fn a_missing_subparameter_column_or_table_or_a_garbled_row_fails_to_read() {
        let text = written();
        let start = text.find("[Rising Waveform]").unwrap();
        let first_row = start + text[start..].find("| time").unwrap();
        let first_row = first_row + text[first_row..].find('\n').unwrap() + 1;
        let row_end = first_row + text[first_row..].find('\n').unwrap();
        let row = &text[first_row..row_end];
        let with_row = |replacement: &str| format!("{}{replacement}{}", &text[..first_row], &text[row_end..]);

        for name in ["R_fixture", "V_fixture", "V_fixture_min", "V_fixture_max"] {
            let line_start = start + text[start..].find(&format!("\n{name} = ")).unwrap() + 1;
            let line_end = line_start + text[line_start..].find('\n').unwrap() + 1;
            let error = read_error(&format!("{}{}", &text[..line_start], &text[line_end..]));
            assert!(error.contains(&format!("[Rising Waveform] has no {name}")), "{name}: {error}");
        }

        let shortened = &row[..row.trim_end().rfind(' ').unwrap()];
        let error = read_error(&with_row(shortened));
        assert!(
            error.contains("not a [Rising Waveform] row we write, where a time and three voltages belong"),
            "{error}"
        );
        let garbled = row.replacen("e-", "x-", 1);
        assert!(read_error(&with_row(&garbled)).contains("is not a number"), "{}", read_error(&with_row(&garbled)));
        let error = read_error(&text.replacen("V_fixture_min = ", "V_fixture_typ = ", 1));
        assert!(error.contains("not a [Rising Waveform] row we write"), "{error}");
        let error = read_error(&text.replacen("R_fixture = ", "R_fixture = 1 ", 1));
        assert!(error.contains("not a [Rising Waveform] row we write"), "{error}");

        // The first model that drives, without its falling waveforms.
        let model = text.find("sg13g2_IOPadOut4mA\nModel_type").unwrap();
        let falling = model + text[model..].find("[Falling Waveform]").unwrap();
        let next = model + text[model..].find("|\n[Model]").unwrap();
        let error = read_error(&format!("{}{}", &text[..falling], &text[next..]));
        assert!(error.contains("[Falling Waveform] is missing for Model_type Output"), "{error}");
    }
}
