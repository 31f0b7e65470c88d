use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};
use liberty_db::ast::ParserError;
use liberty_db::units::CapacitiveLoadUnit;
use liberty_db::{DefaultCtx, Library};

use super::scan::{self, Statement};
use super::{Corner, Process, extrapolated, models};
use crate::table::Table;

#[derive(Clone, Debug)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

/// The library-level attributes we copy into our own Liberty files.
#[derive(Clone, Debug)]
pub struct Header {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub operating_conditions: OperatingConditions,
    /// In file order.
    pub voltage_map: Vec<(String, f64)>,
}

impl Header {
    /// The units, thresholds and slew derate, which every kit corner must share.
    pub(super) fn shared(&self) -> Vec<(&'static str, String)> {
        let (scale, unit) = &self.capacitive_load_unit;
        vec![
            ("time_unit", self.time_unit.clone()),
            ("voltage_unit", self.voltage_unit.clone()),
            ("current_unit", self.current_unit.clone()),
            ("pulling_resistance_unit", self.pulling_resistance_unit.clone()),
            ("leakage_power_unit", self.leakage_power_unit.clone()),
            ("capacitive_load_unit", format!("({scale}, {unit})")),
            ("input_threshold_pct_rise", self.input_threshold_pct_rise.to_string()),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall.to_string()),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise.to_string()),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall.to_string()),
            ("slew_lower_threshold_pct_rise", self.slew_lower_threshold_pct_rise.to_string()),
            ("slew_lower_threshold_pct_fall", self.slew_lower_threshold_pct_fall.to_string()),
            ("slew_upper_threshold_pct_rise", self.slew_upper_threshold_pct_rise.to_string()),
            ("slew_upper_threshold_pct_fall", self.slew_upper_threshold_pct_fall.to_string()),
            ("slew_derate_from_library", self.slew_derate_from_library.to_string()),
        ]
    }

    pub fn voltage(&self, name: &str) -> Option<f64> {
        self.voltage_map.iter().find(|(supply, _)| supply == name).map(|(_, voltage)| *voltage)
    }
}

/// Attributes that must be written in the library group itself.
const WRITTEN: [&str; 18] = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
];

pub fn read_header(path: &Path) -> Result<Header> {
    let text = read(path)?;
    Ok(parse_header(path, &text)?.1)
}

/// The names of the cells in a Liberty file, sorted.
pub fn cell_names(path: &Path) -> Result<Vec<String>> {
    let text = read(path)?;
    let (library, _) = parse_library(path, &text)?;
    let mut names: Vec<String> = library.cell.iter().map(|cell| cell.name.to_string()).collect();
    names.sort();
    Ok(names)
}

/// Cross-checks one kit io Liberty file and returns its corner, or fails.
pub fn corner_of(path: &Path, models: &Path) -> Result<Corner> {
    let text = read(path)?;
    corner_from(path, &text, models)
}

pub(crate) fn corner_from(path: &Path, text: &str, models: &Path) -> Result<Corner> {
    let (library, header) = parse_header(path, text)?;
    let shown = path.display();

    // File name
    let file = path.file_name().and_then(|name| name.to_str()).unwrap_or_default();
    ensure!(file == format!("{library}.lib"), "{shown}: library {library} does not match the file name {file}");

    // Library name against the header
    let label = Label::parse(&library).with_context(|| format!("{shown}"))?;
    let vdd = header.voltage("vdd").ok_or_else(|| anyhow!("{shown}: no voltage_map for vdd"))?;
    let iovdd = header.voltage("iovdd").ok_or_else(|| anyhow!("{shown}: no voltage_map for iovdd"))?;
    let conditions = &header.operating_conditions;
    for (what, named, source, written) in [
        ("vdd", label.vdd, "voltage_map vdd", vdd),
        ("vdd", label.vdd, "nom_voltage", header.nom_voltage),
        ("vdd", label.vdd, "operating_conditions voltage", conditions.voltage),
        ("iovdd", label.iovdd, "voltage_map iovdd", iovdd),
        ("temperature", label.temperature, "nom_temperature", header.nom_temperature),
        ("temperature", label.temperature, "operating_conditions temperature", conditions.temperature),
    ] {
        ensure!(named == written, "{shown}: library {library} gives {what} {named} but {source} is {written}");
    }

    // Units
    // Our decks take table times in ns and loads in pF, and our Liberty writer copies
    // the kit's units, so the kit must state these.
    ensure!(header.time_unit == "1ns", "{shown}: time_unit is {}, but our decks work in 1ns", header.time_unit);
    let (scale, unit) = &header.capacitive_load_unit;
    ensure!(
        *scale == 1.0 && unit == "pf",
        "{shown}: capacitive_load_unit is ({scale}, {unit}), but our decks work in (1, pf)"
    );

    // Model sections
    let sections = label.process.sections();
    for (file, section) in [
        ("cornerMOSlv.lib", &sections.mos),
        ("cornerMOShv.lib", &sections.mos),
        ("cornerRES.lib", &sections.res),
        ("cornerDIO.lib", &sections.dio),
    ] {
        models::check_section(&models.join(file), section)?;
    }

    Ok(Corner {
        name: library["sg13g2_io_".len()..].to_string(),
        liberty: path.to_path_buf(),
        process: label.process,
        vdd,
        iovdd,
        temperature: conditions.temperature,
        extrapolated: extrapolated(conditions.temperature),
        sections,
        header,
        library,
    })
}

/// The name of the kit's stdcell library at a process class, core voltage and temperature,
/// such as sg13g2_stdcell_fast_1p32V_m40C.
pub fn stdcell_library(process: Process, vdd: f64, temperature: f64) -> String {
    let voltage = format!("{vdd:.2}").replacen('.', "p", 1);
    let temperature = if temperature < 0.0 { format!("m{}", -temperature) } else { format!("{temperature}") };
    format!("sg13g2_stdcell_{}_{voltage}V_{temperature}C", process.name())
}

/// The stdcell Liberty file of an io corner in `folder`. Its header must state the corner's
/// core voltage and temperature. Our path decks measure every crossing at the io header's
/// thresholds, so its delay thresholds must also be those of the io header.
pub fn stdcell_liberty(folder: &Path, corner: &Corner) -> Result<PathBuf> {
    let library = stdcell_library(corner.process, corner.vdd, corner.temperature);
    let path = folder.join(format!("{library}.lib"));
    let shown = path.display();
    ensure!(path.is_file(), "{shown} is missing, so corner {} has no stdcell Liberty", corner.name);
    let header = read_header(&path)?;
    let io = &corner.header;
    for (attribute, stated, wanted) in [
        ("nom_voltage", header.nom_voltage, corner.vdd),
        ("nom_temperature", header.nom_temperature, corner.temperature),
        ("input_threshold_pct_rise", header.input_threshold_pct_rise, io.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall, io.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise, io.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall, io.output_threshold_pct_fall),
    ] {
        ensure!(stated == wanted, "{shown}: {attribute} is {stated}, but corner {} has {wanted}", corner.name);
    }
    Ok(path)
}

/// What a kit library name such as sg13g2_io_fast_1p32V_3p6V_m40C states.
#[derive(Debug)]
struct Label {
    process: Process,
    vdd: f64,
    iovdd: f64,
    temperature: f64,
}

impl Label {
    fn parse(library: &str) -> Result<Label> {
        let shape = || anyhow!("library name {library} is not sg13g2_io_CLASS_<vdd>V_<iovdd>V_<temperature>C");
        let words: Vec<&str> = library.strip_prefix("sg13g2_io_").ok_or_else(shape)?.split('_').collect();
        let [class, vdd, iovdd, temperature] = words[..] else { return Err(shape()) };

        let process = Process::from_name(class)
            .ok_or_else(|| anyhow!("library name {library} has class {class}, not typ, slow or fast"))?;
        let number = |word: &str, unit: char| word.strip_suffix(unit).and_then(decimal).ok_or_else(shape);
        Ok(Label {
            process,
            vdd: number(vdd, 'V')?,
            iovdd: number(iovdd, 'V')?,
            temperature: number(temperature, 'C')?,
        })
    }
}

/// Reads the kit's way of writing numbers in names: 1p08 is 1.08 and m40 is -40.
fn decimal(word: &str) -> Option<f64> {
    let (sign, digits) = match word.strip_prefix('m') {
        Some(rest) => (-1.0, rest),
        None => (1.0, word),
    };
    if digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit() || c == 'p') {
        return None;
    }
    digits.replacen('p', ".", 1).parse::<f64>().ok().map(|value| sign * value)
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

/// Reads a Liberty file with liberty-db, then with our scanner, which fails on text
/// after the library group that liberty-db would pass over.
fn parse_library(path: &Path, text: &str) -> Result<(Library<DefaultCtx>, Vec<Statement>)> {
    let shown = path.display();
    let library = Library::<DefaultCtx>::parse_lib(text, Some(path)).map_err(|error| {
        let (at, detail) = match error {
            ParserError::NomError(at, detail) | ParserError::Other(at, detail) => (at, detail),
            ParserError::IdError(at, detail) => (at, detail.to_string()),
            other => return anyhow!("{shown}: liberty-db cannot read it: {other}"),
        };
        // liberty-db counts the line breaks before the statement it cannot read, so its
        // line numbers start at 0.
        anyhow!("{shown}: line {}: liberty-db cannot read the statement here: {detail}", at.line_num + 1)
    })?;
    let statements = scan::statements(text).map_err(|error| anyhow!("{shown}: {error:#}"))?;
    Ok((library, statements))
}

fn parse_header(path: &Path, text: &str) -> Result<(String, Header)> {
    let shown = path.display();
    let (library, statements) = parse_library(path, text)?;
    let statements = scan::header(&statements);

    let [name] = &library.name[..] else {
        bail!("{shown}: the library group has {} names", library.name.len());
    };

    // liberty-db fills in Liberty's defaults for thresholds, slew derate and some units.
    // We take a value only when the kit writes it, so we look for each one in the text first.
    let top: Vec<&Statement> = statements.iter().filter(|statement| statement.depth == 1).collect();
    for attribute in WRITTEN {
        ensure!(
            top.iter().any(|statement| statement.name == attribute),
            "{shown}: the library header has no {attribute}"
        );
    }

    // liberty-db files a value it cannot read among the group's undefined attributes and
    // keeps Liberty's default, so a garbled "1us" would pass as 1ns unless we look there.
    for statement in &top {
        if WRITTEN.contains(&statement.name.as_str()) && library.attributes.contains_key(&statement.name) {
            bail!("{shown}: line {}: liberty-db cannot read the value of {}", statement.line, statement.name);
        }
    }

    // Operating conditions
    let mut groups = library.operating_conditions.iter();
    let (Some(conditions), None) = (groups.next(), groups.next()) else {
        bail!(
            "{shown}: the library header has {} operating_conditions groups, not one",
            library.operating_conditions.len()
        );
    };
    let start = statements
        .iter()
        .position(|statement| statement.depth == 1 && statement.group && statement.name == "operating_conditions")
        .ok_or_else(|| anyhow!("{shown}: operating_conditions is not a library-level group"))?;
    let inside: Vec<&Statement> = statements[start + 1..].iter().take_while(|statement| statement.depth > 1).collect();
    for attribute in ["process", "temperature", "voltage"] {
        let Some(statement) = inside.iter().find(|statement| statement.depth == 2 && statement.name == attribute)
        else {
            bail!("{shown}: operating_conditions {} has no {attribute}", conditions.name);
        };
        ensure!(
            !conditions.attributes.contains_key(attribute),
            "{shown}: line {}: liberty-db cannot read the value of operating_conditions {attribute}",
            statement.line
        );
    }

    // Voltage map
    // liberty-db keeps voltage_map sorted by name, so the file order comes from the text.
    let mut voltage_map = Vec::new();
    for statement in top.iter().filter(|statement| statement.name == "voltage_map") {
        let supply = statement.args.first().ok_or_else(|| anyhow!("{shown}: voltage_map without a name"))?;
        let entry = library
            .voltage_map
            .iter()
            .find(|entry| &entry.name == supply)
            .ok_or_else(|| anyhow!("{shown}: liberty-db did not read voltage_map {supply}"))?;
        voltage_map.push((supply.clone(), entry.voltage));
    }

    let missing = |attribute: &str| anyhow!("{shown}: liberty-db did not read {attribute}");
    let capacitive_load_unit = match library.capacitive_load_unit.ok_or_else(|| missing("capacitive_load_unit"))? {
        CapacitiveLoadUnit::FF(scale) => (scale, "ff".to_string()),
        CapacitiveLoadUnit::PF(scale) => (scale, "pf".to_string()),
    };
    let header = Header {
        time_unit: library.time_unit.to_string(),
        voltage_unit: library.voltage_unit.to_string(),
        current_unit: library.current_unit.ok_or_else(|| missing("current_unit"))?.to_string(),
        pulling_resistance_unit: library
            .pulling_resistance_unit
            .ok_or_else(|| missing("pulling_resistance_unit"))?
            .to_string(),
        leakage_power_unit: library.leakage_power_unit.ok_or_else(|| missing("leakage_power_unit"))?.to_string(),
        capacitive_load_unit,
        input_threshold_pct_rise: library.input_threshold_pct_rise,
        input_threshold_pct_fall: library.input_threshold_pct_fall,
        output_threshold_pct_rise: library.output_threshold_pct_rise,
        output_threshold_pct_fall: library.output_threshold_pct_fall,
        slew_lower_threshold_pct_rise: library.slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall: library.slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise: library.slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall: library.slew_upper_threshold_pct_fall,
        slew_derate_from_library: library.slew_derate_from_library,
        nom_process: library.nom_process.ok_or_else(|| missing("nom_process"))?,
        nom_voltage: library.nom_voltage.ok_or_else(|| missing("nom_voltage"))?,
        nom_temperature: library.nom_temperature.ok_or_else(|| missing("nom_temperature"))?,
        operating_conditions: OperatingConditions {
            name: conditions.name.clone(),
            process: conditions.process,
            temperature: conditions.temperature,
            voltage: conditions.voltage,
        },
        voltage_map,
    };
    Ok((name.clone(), header))
}

#[derive(Clone, Debug)]
pub struct LibertyTable {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    /// cell_rise, cell_fall, rise_transition or fall_transition.
    pub kind: String,
    pub table: Table,
}

/// Every timing table of the named cells in one Liberty file, index_1 the input
/// transition and index_2 the load.
pub fn read_tables(path: &Path, cells: &[&str]) -> Result<Vec<LibertyTable>> {
    let text = read(path)?;
    tables_from(path, &text, cells)
}

fn tables_from(path: &Path, text: &str, cells: &[&str]) -> Result<Vec<LibertyTable>> {
    let shown = path.display();
    let (library, _) = parse_library(path, text)?;

    let mut tables = Vec::new();
    for &cell_name in cells {
        let cell = library.cell.get(cell_name).ok_or_else(|| anyhow!("{shown}: no cell {cell_name}"))?;
        for pin in cell.pin.iter() {
            for timing in pin.timing.iter() {
                let arc = format!("{shown}: {cell_name} pin {} timing from {}", pin.name, timing.related_pin);
                let timing_type = timing.timing_type.ok_or_else(|| anyhow!("{arc} has no timing_type"))?;
                let timing_sense = timing.timing_sense.ok_or_else(|| anyhow!("{arc} has no timing_sense"))?;
                ensure!(!timing.related_pin.inner.is_empty(), "{arc} has no related_pin");

                for (kind, lookup) in [
                    ("cell_rise", &timing.cell_rise),
                    ("cell_fall", &timing.cell_fall),
                    ("rise_transition", &timing.rise_transition),
                    ("fall_transition", &timing.fall_transition),
                ] {
                    let Some(lookup) = lookup else { continue };
                    let load_first = load_first(&library, &lookup.name).with_context(|| format!("{arc}: {kind}"))?;
                    let columns = lookup.index_2.len();
                    ensure!(
                        columns > 0 && lookup.values.len() == lookup.index_1.len() * columns,
                        "{arc}: {kind} has {} values for {} by {} indices",
                        lookup.values.len(),
                        lookup.index_1.len(),
                        columns
                    );
                    let rows: Vec<Vec<f64>> = lookup.values.chunks(columns).map(<[f64]>::to_vec).collect();
                    let table = if load_first {
                        let transposed = (0..columns).map(|j| rows.iter().map(|row| row[j]).collect()).collect();
                        Table::new(lookup.index_2.clone(), lookup.index_1.clone(), transposed)
                    } else {
                        Table::new(lookup.index_1.clone(), lookup.index_2.clone(), rows)
                    }
                    .with_context(|| format!("{arc}: {kind}"))?;

                    for related_pin in &timing.related_pin.inner {
                        tables.push(LibertyTable {
                            cell: cell_name.to_string(),
                            pin: pin.name.clone(),
                            related_pin: related_pin.clone(),
                            timing_type: timing_type.to_string(),
                            timing_sense: timing_sense.to_string(),
                            kind: kind.to_string(),
                            table: table.clone(),
                        });
                    }
                }
            }
        }
    }
    Ok(tables)
}

/// A normalized_driver_waveform: at each input transition of index_1, the time at which
/// the input covers each share of its swing in index_2, counted from its start.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveformTable {
    pub name: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// The driver waveforms that a pin names for its rising and falling input edges.
#[derive(Clone, Debug, PartialEq)]
pub struct PinWaveforms {
    pub cell: String,
    pub pin: String,
    pub rise: Option<String>,
    pub fall: Option<String>,
}

/// Every named normalized_driver_waveform of a Liberty file, and the pins of the named
/// cells that take one.
pub fn read_driver_waveforms(path: &Path, cells: &[&str]) -> Result<(Vec<DriverWaveformTable>, Vec<PinWaveforms>)> {
    let text = read(path)?;
    driver_waveforms_from(path, &text, cells)
}

fn driver_waveforms_from(
    path: &Path,
    text: &str,
    cells: &[&str],
) -> Result<(Vec<DriverWaveformTable>, Vec<PinWaveforms>)> {
    let shown = path.display();
    let (library, _) = parse_library(path, text)?;

    let mut tables = Vec::new();
    for group in library.normalized_driver_waveform.iter() {
        let name =
            group.driver_waveform_name.clone().ok_or_else(|| anyhow!("{shown}: a driver waveform has no name"))?;
        let columns = group.index_2.len();
        ensure!(
            columns > 0 && group.values.inner.len() == group.index_1.len() * columns,
            "{shown}: driver waveform {name} has {} values for {} by {} indices",
            group.values.inner.len(),
            group.index_1.len(),
            columns
        );
        let values = group.values.inner.chunks(columns).map(<[f64]>::to_vec).collect();
        tables.push(DriverWaveformTable {
            name,
            index_1: group.index_1.clone(),
            index_2: group.index_2.clone(),
            values,
        });
    }

    let mut pins = Vec::new();
    for &cell_name in cells {
        let cell = library.cell.get(cell_name).ok_or_else(|| anyhow!("{shown}: no cell {cell_name}"))?;
        for pin in cell.pin.iter() {
            let (rise, fall) = (pin.driver_waveform_rise.clone(), pin.driver_waveform_fall.clone());
            for named in [&rise, &fall].into_iter().flatten() {
                ensure!(
                    tables.iter().any(|table| table.name == *named),
                    "{shown}: {cell_name} pin {} names the driver waveform {named}, which the library lacks",
                    pin.name
                );
            }
            if rise.is_some() || fall.is_some() {
                pins.push(PinWaveforms { cell: cell_name.to_string(), pin: pin.name.clone(), rise, fall });
            }
        }
    }
    Ok((tables, pins))
}

/// Whether a table's template puts the load on index_1 and the input transition on
/// index_2, the reverse of our order.
fn load_first(library: &Library<DefaultCtx>, name: &str) -> Result<bool> {
    const TRANSITION: &str = "input_net_transition";
    const LOAD: &str = "total_output_net_capacitance";

    let template = library
        .lu_table_template
        .get(name)
        .ok_or_else(|| anyhow!("template {name} is not an lu_table_template of the library"))?;
    let variables = [template.variable_1, template.variable_2, template.variable_3, template.variable_4]
        .map(|variable| variable.map(|variable| variable.to_string()));
    match variables.each_ref().map(Option::as_deref) {
        [Some(TRANSITION), Some(LOAD), None, None] => Ok(false),
        [Some(LOAD), Some(TRANSITION), None, None] => Ok(true),
        _ => {
            let named: Vec<String> = variables
                .iter()
                .enumerate()
                .filter_map(|(k, variable)| variable.as_ref().map(|variable| format!("variable_{} {variable}", k + 1)))
                .collect();
            let named = if named.is_empty() { "no variables".to_string() } else { named.join(", ") };
            bail!("template {name} has {named}, not {TRANSITION} and {LOAD} in either order")
        }
    }
}

/// The pin attributes we compare, in the order the table lists them.
pub const ATTRIBUTES: [&str; 3] = ["capacitance", "rise_capacitance", "fall_capacitance"];

/// One capacitance attribute of one pin, in pF.
#[derive(Clone, Debug, PartialEq)]
pub struct PinValue {
    pub cell: String,
    pub pin: String,
    pub attribute: &'static str,
    pub value: f64,
}

pub fn read_pins(path: &Path, cells: &[&str]) -> Result<Vec<PinValue>> {
    Ok(read_pins_and_bare(path, cells)?.0)
}

/// Every capacitance, rise_capacitance and fall_capacitance of the named cells' pins, in pF.
pub fn parse_pins(path: &Path, text: &str, cells: &[&str]) -> Result<Vec<PinValue>> {
    Ok(parse_pins_and_bare(path, text, cells)?.0)
}

pub fn read_pins_and_bare(path: &Path, cells: &[&str]) -> Result<(Vec<PinValue>, Vec<String>)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_pins_and_bare(path, &text, cells)
}

/// The values of parse_pins, and the pins that are inout or three-state and carry none of
/// them, as "cell pin".
pub fn parse_pins_and_bare(path: &Path, text: &str, cells: &[&str]) -> Result<(Vec<PinValue>, Vec<String>)> {
    let shown = path.display();
    let library = Library::<DefaultCtx>::parse_lib(text, Some(path))
        .map_err(|error| anyhow!("{shown}: liberty-db cannot read it: {error}"))?;
    let scale = match library.capacitive_load_unit {
        Some(CapacitiveLoadUnit::PF(scale)) => scale,
        Some(CapacitiveLoadUnit::FF(scale)) => scale * 1e-3,
        None => bail!("{shown}: the library has no capacitive_load_unit"),
    };

    let mut values = Vec::new();
    let mut bare = Vec::new();
    for &cell_name in cells {
        let cell = library.cell.get(cell_name).ok_or_else(|| anyhow!("{shown}: no cell {cell_name}"))?;
        for pin in cell.pin.iter() {
            // liberty-db keeps a value it cannot read as a number among the pin's unknown
            // attributes and leaves the field empty, so we look there before trusting a gap.
            for attribute in ATTRIBUTES {
                if let Some(garbled) = pin.attributes.get(attribute) {
                    bail!("{shown}: {cell_name} pin {} has an unreadable {attribute}: {garbled:?}", pin.name);
                }
            }
            let before = values.len();
            for (attribute, value) in
                ATTRIBUTES.into_iter().zip([pin.capacitance, pin.rise_capacitance, pin.fall_capacitance])
            {
                let Some(value) = value else { continue };
                ensure!(
                    value.is_finite() && value > 0.0,
                    "{shown}: {cell_name} pin {} has {attribute} {value}, not a positive number",
                    pin.name
                );
                values.push(PinValue {
                    cell: cell_name.to_string(),
                    pin: pin.name.clone(),
                    attribute,
                    value: value * scale,
                });
            }
            let bidirectional = pin.direction == Some(liberty_db::pin::Direction::Inout) || pin.three_state.is_some();
            if bidirectional && values.len() == before {
                bare.push(format!("{cell_name} {}", pin.name));
            }
        }
    }
    Ok((values, bare))
}

/// The limits of one pin, where the file gives them, in ns and pF.
#[derive(Clone, Debug, PartialEq)]
pub struct PinLimits {
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
}

pub fn read_limits(path: &Path, cell: &str, pin: &str) -> Result<PinLimits> {
    let text = read(path)?;
    limits_from(path, &text, cell, pin)
}

fn limits_from(path: &Path, text: &str, cell_name: &str, pin_name: &str) -> Result<PinLimits> {
    let shown = path.display();
    let (library, _) = parse_library(path, text)?;
    ensure!(library.time_unit.to_string() == "1ns", "{shown}: time_unit is {}, not 1ns", library.time_unit);
    let scale = match library.capacitive_load_unit {
        Some(CapacitiveLoadUnit::PF(scale)) => scale,
        Some(CapacitiveLoadUnit::FF(scale)) => scale * 1e-3,
        None => bail!("{shown}: the library has no capacitive_load_unit"),
    };
    let cell = library.cell.get(cell_name).ok_or_else(|| anyhow!("{shown}: no cell {cell_name}"))?;
    let pin = cell.pin.iter().find(|pin| pin.name == pin_name);
    let pin = pin.ok_or_else(|| anyhow!("{shown}: {cell_name} has no pin {pin_name}"))?;

    // liberty-db keeps a value it cannot read among the pin's unknown attributes.
    let mut limits = PinLimits { max_transition: pin.max_transition, max_capacitance: pin.max_capacitance };
    for (attribute, value) in
        [("max_transition", &mut limits.max_transition), ("max_capacitance", &mut limits.max_capacitance)]
    {
        if let Some(garbled) = pin.attributes.get(attribute) {
            bail!("{shown}: {cell_name} pin {pin_name} has an unreadable {attribute}: {garbled:?}");
        }
        if let Some(found) = value {
            ensure!(
                found.is_finite() && *found > 0.0,
                "{shown}: {cell_name} pin {pin_name} has {attribute} {found}, not a positive number"
            );
        }
    }
    limits.max_capacitance = limits.max_capacitance.map(|value| value * scale);
    Ok(limits)
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::super::tests::pdk_root;
    use super::*;

    fn pad(attribute: &'static str, value: f64) -> PinValue {
        PinValue { cell: "sg13g2_IOPadIn".to_string(), pin: "pad".to_string(), attribute, value }
    }

    fn liberty(unit: &str, pins: &str) -> String {
        format!("library (test) {{\n  capacitive_load_unit ({unit});\n  cell (sg13g2_IOPadIn) {{\n{pins}  }}\n}}\n")
    }

    const PAD: &str = "    pin (pad) {\n      direction : inout;\n      capacitance : 0.107672;\n      \
                       rise_capacitance : 0.10771;\n      fall_capacitance : 0.107633;\n    }\n    \
                       pin (p2c) {\n      direction : output;\n    }\n";

    #[test]
    fn reads_the_three_attributes() {
        let values = parse_pins(Path::new("ours.lib"), &liberty("1,pf", PAD), &["sg13g2_IOPadIn"]).unwrap();
        assert_eq!(
            values,
            [pad("capacitance", 0.107672), pad("rise_capacitance", 0.10771), pad("fall_capacitance", 0.107633)]
        );

        // Femtofarads are read as picofarads.
        let values = parse_pins(Path::new("ours.lib"), &liberty("1,ff", PAD), &["sg13g2_IOPadIn"]).unwrap();
        assert!((values[0].value - 0.107672e-3).abs() < 1e-15, "{values:?}");
    }

    #[test]
    fn garbled_or_missing_input_fails() {
        let garbled = liberty("1,pf", &PAD.replace("0.10771;", "0.1077l;"));
        let error = parse_pins(Path::new("ours.lib"), &garbled, &["sg13g2_IOPadIn"]).unwrap_err().to_string();
        assert!(error.contains("unreadable rise_capacitance"), "{error}");

        // Just above zero is a value.
        let text = liberty("1,pf", &PAD.replace("0.107633", "1e-9"));
        assert_eq!(parse_pins(Path::new("ours.lib"), &text, &["sg13g2_IOPadIn"]).unwrap()[2].value, 1e-9);

        for bad in ["0", "-0.107633", "nan", "1e400"] {
            let text = liberty("1,pf", &PAD.replace("0.107633", bad));
            let error = parse_pins(Path::new("ours.lib"), &text, &["sg13g2_IOPadIn"]).unwrap_err().to_string();
            assert!(error.contains("not a positive number"), "{bad}: {error}");
        }

        let text = liberty("1,pf", PAD);
        let error = parse_pins(Path::new("ours.lib"), &text, &["sg13g2_IOPadOut4mA"]).unwrap_err().to_string();
        assert!(error.contains("no cell sg13g2_IOPadOut4mA"), "{error}");

        let text = liberty("1,pf", PAD).replace("  capacitive_load_unit (1,pf);\n", "");
        let error = parse_pins(Path::new("ours.lib"), &text, &["sg13g2_IOPadIn"]).unwrap_err().to_string();
        assert!(error.contains("no capacitive_load_unit"), "{error}");

        assert!(read_pins(Path::new("/nonexistent/ours.lib"), &["sg13g2_IOPadIn"]).is_err());
        assert!(parse_pins(Path::new("ours.lib"), "library (test) {", &["sg13g2_IOPadIn"]).is_err());
    }

    #[test]
    fn a_bidirectional_pin_without_capacitance_is_bare() {
        let bare = |pins: &str| {
            parse_pins_and_bare(Path::new("ours.lib"), &liberty("1,pf", pins), &["sg13g2_IOPadIn"])
                .map(|(_, bare)| bare)
        };
        assert!(bare(PAD).unwrap().is_empty());

        // One attribute is enough, and neither an input nor a plain output is judged.
        let rise_only =
            PAD.replace("      capacitance : 0.107672;\n", "").replace("      fall_capacitance : 0.107633;\n", "");
        assert!(bare(&rise_only).unwrap().is_empty());
        let plain =
            "    pin (c2p) {\n      direction : input;\n    }\n    pin (p2c) {\n      direction : output;\n    }\n";
        assert!(bare(plain).unwrap().is_empty());

        let none = rise_only.replace("      rise_capacitance : 0.10771;\n", "");
        assert_eq!(bare(&none).unwrap(), ["sg13g2_IOPadIn pad"]);
        let released = "    pin (pad) {\n      direction : output;\n      three_state : \"!c2p_en\";\n    }\n";
        assert_eq!(bare(released).unwrap(), ["sg13g2_IOPadIn pad"]);

        let garbled = PAD.replace("0.10771;", "0.1077l;");
        assert!(bare(&garbled).unwrap_err().to_string().contains("unreadable rise_capacitance"));
        assert!(read_pins_and_bare(Path::new("/nonexistent/ours.lib"), &["sg13g2_IOPadIn"]).is_err());
        let error =
            parse_pins_and_bare(Path::new("ours.lib"), &liberty("1,pf", PAD), &["sg13g2_IOPadOut4mA"]).unwrap_err();
        assert!(error.to_string().contains("no cell sg13g2_IOPadOut4mA"), "{error}");
    }

    const WAVEFORMS: &str = "library (test) {\n  lu_table_template (shape) {\n    variable_1 : input_net_transition;\n    \
                             variable_2 : normalized_voltage;\n  }\n  normalized_driver_waveform (shape) {\n    \
                             driver_waveform_name : \"pad_edge_rise\";\n    index_1 (\"0.12, 3.5\");\n    \
                             index_2 (\"0, 0.5, 1\");\n    values (\"0, 0.1, 0.3\", \"0, 2.9, 8.7\");\n  }\n  \
                             cell (sg13g2_IOPadIn) {\n    pin (pad) {\n      direction : inout;\n      \
                             driver_waveform_rise : \"pad_edge_rise\";\n    }\n  }\n}\n";

    #[test]
    fn driver_waveforms_and_the_pins_that_name_them_are_read() {
        let (tables, pins) = driver_waveforms_from(Path::new("ours.lib"), WAVEFORMS, &["sg13g2_IOPadIn"]).unwrap();
        assert_eq!(
            tables,
            [DriverWaveformTable {
                name: "pad_edge_rise".to_string(),
                index_1: vec![0.12, 3.5],
                index_2: vec![0.0, 0.5, 1.0],
                values: vec![vec![0.0, 0.1, 0.3], vec![0.0, 2.9, 8.7]],
            }]
        );
        let expected = PinWaveforms {
            cell: "sg13g2_IOPadIn".to_string(),
            pin: "pad".to_string(),
            rise: Some("pad_edge_rise".to_string()),
            fall: None,
        };
        assert_eq!(pins, [expected]);
    }

    #[test]
    fn a_garbled_or_missing_driver_waveform_fails() {
        let read = |text: &str| driver_waveforms_from(Path::new("ours.lib"), text, &["sg13g2_IOPadIn"]);
        let missing =
            WAVEFORMS.replace("driver_waveform_rise : \"pad_edge_rise\"", "driver_waveform_fall : \"pad_edge\"");
        let error = read(&missing).unwrap_err().to_string();
        assert!(error.contains("names the driver waveform pad_edge, which the library lacks"), "{error}");

        let short = WAVEFORMS.replace("\"0, 2.9, 8.7\"", "\"0, 2.9\"");
        let error = read(&short).unwrap_err().to_string();
        assert!(error.contains("has 5 values for 2 by 3 indices"), "{error}");

        let unnamed = WAVEFORMS.replace("    driver_waveform_name : \"pad_edge_rise\";\n", "");
        let error = read(&unnamed).unwrap_err().to_string();
        assert!(error.contains("a driver waveform has no name"), "{error}");

        assert!(read_driver_waveforms(Path::new("/nonexistent/ours.lib"), &["sg13g2_IOPadIn"]).is_err());
    }

    fn kit_file(name: &str) -> PathBuf {
        pdk_root().join(super::super::KIT).join("libs.ref/sg13g2_io/lib").join(name)
    }

    fn models() -> PathBuf {
        pdk_root().join(super::super::KIT).join("libs.tech/ngspice/models")
    }

    fn fixture(name: &str) -> (PathBuf, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures").join(name);
        let text = std::fs::read_to_string(&path).unwrap();
        (path, text)
    }

    fn case(name: &str) -> (PathBuf, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
        let text = std::fs::read_to_string(&path).unwrap();
        (path, text)
    }

    fn edited(text: &str, from: &str, to: &str) -> String {
        assert!(text.contains(from), "no {from:?} to replace");
        text.replace(from, to)
    }

    fn message(result: Result<Corner>) -> String {
        format!("{:#}", result.expect_err("the corner was accepted"))
    }

    #[test]
    fn kit_files_are_read_by_liberty_db() {
        let lib = pdk_root().join(super::super::KIT).join("libs.ref/sg13g2_io/lib");
        let mut read = 0;
        for entry in std::fs::read_dir(lib).unwrap() {
            let path = entry.unwrap().path();
            read_header(&path).unwrap();
            read += 1;
        }
        assert_eq!(read, 7);

        let dummy = read_header(&kit_file("sg13g2_io_dummy.lib")).unwrap();
        let supplies: Vec<&str> = dummy.voltage_map.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(supplies, ["vss", "vdd", "iovss", "iovdd"]);
        assert_eq!((dummy.time_unit.as_str(), dummy.capacitive_load_unit.1.as_str()), ("1ps", "ff"));

        let typ = read_header(&kit_file("sg13g2_io_typ_1p2V_3p3V_25C.lib")).unwrap();
        let supplies: Vec<&str> = typ.voltage_map.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(supplies, ["vdd", "iovdd", "iovss", "vss", "GND"]);
        assert_eq!((typ.time_unit.as_str(), typ.capacitive_load_unit.clone()), ("1ns", (1.0, "pf".to_string())));
        assert_eq!((typ.slew_lower_threshold_pct_rise, typ.slew_upper_threshold_pct_fall), (10.0, 90.0));
    }

    #[test]
    fn kit_corner_is_read() {
        let corner = corner_of(&kit_file("sg13g2_io_fast_1p32V_3p6V_m40C.lib"), &models()).unwrap();
        assert_eq!(corner.name, "fast_1p32V_3p6V_m40C");
        assert_eq!((corner.process, corner.vdd, corner.iovdd, corner.temperature), (Process::Fast, 1.32, 3.6, -40.0));
        assert_eq!((corner.sections.mos.as_str(), corner.sections.dio.as_str()), ("mos_ff", "dio_ff"));
        assert!(!corner.extrapolated);
    }

    #[test]
    fn dummy_header_is_not_a_corner() {
        let (path, text) = fixture("sg13g2_io_dummy_header.lib");
        assert!(message(corner_of(&path, &models())).contains("sg13g2_io_dummy"));

        // Under a corner's file name it still fails, on the library name.
        let posing = path.with_file_name("sg13g2_io_typ_1p2V_3p3V_25C.lib");
        assert!(corner_from(&posing, &text, &models()).is_err());
        let renamed = text.replace("library (sg13g2_io_dummy)", "library (sg13g2_io_typ_1p2V_3p3V_25C)");
        let error = message(corner_from(&posing, &renamed, &models()));
        assert!(error.contains("temperature") || error.contains("vdd"), "{error}");

        let garbled = &text[..text.len() / 2];
        assert!(corner_from(&path, garbled, &models()).is_err());
    }

    #[test]
    fn class_must_agree_with_voltage() {
        let (path, text) = fixture("sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        let path = path.with_file_name("sg13g2_io_slow_1p08V_3p0V_125C.lib");
        let text = text.replace("library (sg13g2_io_typ_1p2V_3p3V_25C)", "library (sg13g2_io_slow_1p08V_3p0V_125C)");
        let error = message(corner_from(&path, &text, &models()));
        assert!(
            error.contains("sg13g2_io_slow_1p08V_3p0V_125C.lib") && error.contains("1.08") && error.contains("1.2"),
            "{error}"
        );
    }

    #[test]
    fn class_must_agree_with_file_name() {
        let (path, text) = fixture("sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        let path = path.with_file_name("sg13g2_io_fast_1p2V_3p3V_25C.lib");
        let error = message(corner_from(&path, &text, &models()));
        assert!(
            error.contains("sg13g2_io_fast_1p2V_3p3V_25C.lib") && error.contains("sg13g2_io_typ_1p2V_3p3V_25C"),
            "{error}"
        );
    }

    #[test]
    fn fixture_header_is_a_corner() {
        let (path, text) = fixture("sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        let path = path.with_file_name("sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let corner = corner_from(&path, &text, &models()).unwrap();
        assert_eq!((corner.vdd, corner.iovdd, corner.temperature), (1.2, 3.3, 25.0));
    }

    #[test]
    fn temperatures_past_the_range_are_flagged() {
        let (path, text) = fixture("sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        for (word, temperature, flagged) in
            [("m40p1C", -40.1, true), ("125p1C", 125.1, true), ("m40C", -40.0, false), ("125C", 125.0, false)]
        {
            let library = format!("sg13g2_io_typ_1p2V_3p3V_{word}");
            let text = text
                .replace("sg13g2_io_typ_1p2V_3p3V_25C", &library)
                .replace("temperature : 25;", &format!("temperature : {temperature};"));
            let corner = corner_from(&path.with_file_name(format!("{library}.lib")), &text, &models()).unwrap();
            assert_eq!((corner.temperature, corner.extrapolated), (temperature, flagged), "{word}");
        }
    }

    #[test]
    fn missing_model_section_fails() {
        let without = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/models-without-mos-ss");
        let error = message(corner_of(&kit_file("sg13g2_io_slow_1p08V_3p0V_125C.lib"), &without));
        assert!(error.contains("cornerMOSlv.lib") && error.contains("mos_ss"), "{error}");
        corner_of(&kit_file("sg13g2_io_typ_1p2V_3p3V_25C.lib"), &without).unwrap();
    }

    #[test]
    fn headers_must_agree() {
        let (path, text) = fixture("sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        let path = path.with_file_name("sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let first = corner_from(&path, &text, &models()).unwrap();
        let lower = text.replace("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 20;");
        let second = corner_from(&path, &lower, &models()).unwrap();
        super::super::check_headers(&[first.clone(), first.clone()]).unwrap();
        let error = super::super::check_headers(&[first, second]).unwrap_err().to_string();
        assert!(error.contains("slew_lower_threshold_pct_fall"), "{error}");
    }

    #[test]
    fn missing_header_attribute_fails() {
        let (path, text) = fixture("sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        let text = text.replace("slew_derate_from_library : 1;", "");
        assert!(format!("{:#}", parse_header(&path, &text).unwrap_err()).contains("slew_derate_from_library"));
    }

    fn stdcell_folder() -> PathBuf {
        pdk_root().join(super::super::KIT).join("libs.ref/sg13g2_stdcell/lib")
    }

    #[test]
    fn stdcell_library_names_follow_the_kit() {
        assert_eq!(stdcell_library(Process::Typ, 1.2, 25.0), "sg13g2_stdcell_typ_1p20V_25C");
        assert_eq!(stdcell_library(Process::Fast, 1.32, -40.0), "sg13g2_stdcell_fast_1p32V_m40C");
        assert_eq!(stdcell_library(Process::Slow, 1.08, 125.0), "sg13g2_stdcell_slow_1p08V_125C");
    }

    #[test]
    fn every_io_corner_finds_its_stdcell_liberty() {
        let kit = super::super::Kit::open(&pdk_root(), super::super::KIT).unwrap();
        for corner in &kit.corners {
            let path = kit.stdcell_liberty(corner).unwrap();
            assert_eq!(path.parent(), Some(stdcell_folder().as_path()));
            assert!(path.to_string_lossy().contains(corner.process.name()), "{}", path.display());
        }
    }

    #[test]
    fn a_missing_or_disagreeing_stdcell_liberty_fails() {
        let (path, text) = fixture("sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        let corner = corner_from(&path.with_file_name("sg13g2_io_typ_1p2V_3p3V_25C.lib"), &text, &models()).unwrap();

        let nokit = pdk_root().join("nokit/libs.ref/sg13g2_stdcell/lib");
        let error = format!("{:#}", stdcell_liberty(&nokit, &corner).unwrap_err());
        assert!(error.contains("nokit") && error.contains("sg13g2_stdcell_typ_1p20V_25C.lib is missing"), "{error}");

        // The kit's header alone stands in for its file.
        let kit = std::fs::read_to_string(stdcell_folder().join("sg13g2_stdcell_typ_1p20V_25C.lib")).unwrap();
        let header = format!("{}}}\n", &kit[..kit.find("  cell (").unwrap()]);
        let folder = std::env::temp_dir().join(format!("wholepad-stdcell-header-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let file = folder.join("sg13g2_stdcell_typ_1p20V_25C.lib");
        std::fs::write(&file, &header).unwrap();
        assert_eq!(stdcell_liberty(&folder, &corner).unwrap(), file);

        for (from, to, expected) in [
            ("nom_voltage : 1.2;", "nom_voltage : 1.5;", "nom_voltage is 1.5, but corner typ_1p2V_3p3V_25C has 1.2"),
            ("nom_temperature : 25;", "nom_temperature : 27;", "nom_temperature is 27, but corner"),
            ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;", "output_threshold_pct_fall is 40"),
            ("nom_voltage : 1.2;", "nom_voltage : 1.2V;", "nom_voltage"),
        ] {
            std::fs::write(&file, edited(&header, from, to)).unwrap();
            let error = format!("{:#}", stdcell_liberty(&folder, &corner).unwrap_err());
            assert!(error.contains(expected) && error.contains(&file.display().to_string()), "{error}");
        }
        std::fs::write(&file, &header[..header.len() / 2]).unwrap();
        assert!(stdcell_liberty(&folder, &corner).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn pin_limits_are_read_and_garbled_ones_fail() {
        let ours = Path::new(env!("CARGO_MANIFEST_DIR")).join("reports/wholepad_sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let pad = read_limits(&ours, "sg13g2_IOPadIn", "pad").unwrap();
        assert_eq!(pad, PinLimits { max_transition: Some(3.5), max_capacitance: None });
        let driver = read_limits(&ours, "sg13g2_IOPadOut4mA", "pad").unwrap();
        assert_eq!(driver.max_capacitance, Some(10.109776));

        let text = std::fs::read_to_string(&ours).unwrap();
        let error = limits_from(&ours, &text, "sg13g2_IOPadOut8mA", "pad").unwrap_err().to_string();
        assert!(error.contains("no cell sg13g2_IOPadOut8mA"), "{error}");
        let error = limits_from(&ours, &text, "sg13g2_IOPadIn", "c2p").unwrap_err().to_string();
        assert!(error.contains("sg13g2_IOPadIn has no pin c2p"), "{error}");
        let garbled = edited(&text, "max_transition : 3.5;", "max_transition : 3.5ns;");
        let error = limits_from(&ours, &garbled, "sg13g2_IOPadIn", "pad").unwrap_err().to_string();
        assert!(error.contains("unreadable max_transition"), "{error}");
        let negative = edited(&text, "max_capacitance : 10.109776;", "max_capacitance : -10.109776;");
        let error = limits_from(&ours, &negative, "sg13g2_IOPadOut4mA", "pad").unwrap_err().to_string();
        assert!(error.contains("not a positive number"), "{error}");
        assert!(read_limits(Path::new("/nonexistent/ours.lib"), "sg13g2_IOPadIn", "pad").is_err());
    }

    #[test]
    fn kit_tables_of_out4ma() {
        let tables = read_tables(&kit_file("sg13g2_io_typ_1p2V_3p3V_25C.lib"), &["sg13g2_IOPadOut4mA"]).unwrap();
        let arcs: Vec<&LibertyTable> =
            tables.iter().filter(|table| table.pin == "pad" && table.related_pin == "c2p").collect();
        let kinds: Vec<&str> = arcs.iter().map(|table| table.kind.as_str()).collect();
        assert_eq!(kinds, ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]);
        for arc in &arcs {
            assert_eq!((arc.table.index_1.len(), arc.table.index_2.len()), (7, 6));
            assert_eq!((arc.timing_type.as_str(), arc.timing_sense.as_str()), ("combinational", "positive_unate"));
        }
        assert_eq!(arcs[0].table.values[1][0], 1.51342);
        assert_eq!(arcs[0].table.index_2, [1.0, 2.0, 3.0, 4.0, 7.0, 10.0]);
        assert!(read_tables(&kit_file("sg13g2_io_typ_1p2V_3p3V_25C.lib"), &["sg13g2_IOPadOut8mA"]).is_err());
    }

    #[test]
    fn load_first_template_is_transposed() {
        let (path, _) = case("liberty/load_first.lib");
        let tables = read_tables(&path, &["buffer"]).unwrap();
        let [rise, fall] = &tables[..] else { panic!("{} tables", tables.len()) };
        assert_eq!((rise.kind.as_str(), fall.kind.as_str()), ("cell_rise", "cell_fall"));

        // The file's row 0.2 pF, column 0.01 ns holds 2.1.
        assert_eq!((&rise.table.index_1[..], &rise.table.index_2[..]), (&[0.01, 0.1, 1.0][..], &[0.1, 0.2][..]));
        assert_eq!((rise.table.values[0][1], rise.table.values[1][0]), (2.1, 1.2));
        assert_eq!(rise.table.lookup(0.01, 0.2), 2.1);
        assert_eq!(rise.table, fall.table);
    }

    #[test]
    fn other_template_variables_fail() {
        let (path, text) = case("liberty/load_first.lib");
        let arc = format!("{}: buffer pin y timing from a", path.display());
        for (from, to, expected) in [
            (
                "variable_1 : total_output_net_capacitance;",
                "variable_1 : output_net_length;",
                "cell_rise: template load_by_transition_2x3 has variable_1 output_net_length, \
                 variable_2 input_net_transition, not input_net_transition and total_output_net_capacitance",
            ),
            (
                "    variable_2 : input_net_transition;\n",
                "",
                "cell_rise: template load_by_transition_2x3 has variable_1 total_output_net_capacitance, not",
            ),
            (
                "    variable_2 : total_output_net_capacitance;\n",
                "    variable_2 : total_output_net_capacitance;\n    variable_3 : output_net_length;\n",
                "cell_fall: template transition_by_load_3x2 has variable_1 input_net_transition, \
                 variable_2 total_output_net_capacitance, variable_3 output_net_length, not",
            ),
            (
                "cell_rise (load_by_transition_2x3)",
                "cell_rise (load_by_transition_3x2)",
                "cell_rise: template load_by_transition_3x2 is not an lu_table_template of the library",
            ),
        ] {
            let error = format!("{:#}", tables_from(&path, &edited(&text, from, to), &["buffer"]).unwrap_err());
            assert!(error.starts_with(&format!("{arc}: {expected}")), "{error}");
        }
    }

    #[test]
    fn garbled_liberty_names_its_line() {
        let (path, _) = case("liberty/garbled.lib");
        let shown = path.display();
        let errors = [read_tables(&path, &["buffer"]).unwrap_err(), read_header(&path).unwrap_err()];
        for error in errors {
            let error = format!("{error:#}");
            assert!(error.starts_with(&format!("{shown}: line 27: liberty-db cannot read")), "{error}");
        }

        let (path, text) = case("liberty/load_first.lib");
        let shown = path.display();
        for (garbled, expected) in [
            // liberty-db names the first line of a statement that runs over several.
            (edited(&text, "\"2.1, 2.2, 2.3\" \\", "\"2.1, 2.2, 2.3\" ; \\"), "line 31: liberty-db cannot read"),
            (text[..text.find("cell_fall").unwrap()].to_string(), "line 36: liberty-db cannot read"),
            // A stray brace closes the library early, and liberty-db reads no further.
            (edited(&text, "      direction : input;\n", "      direction : input;\n    }\n"), "line 49: text follows"),
        ] {
            let error = format!("{:#}", tables_from(&path, &garbled, &["buffer"]).unwrap_err());
            assert!(error.starts_with(&format!("{shown}: {expected}")), "{error}");
        }
    }

    #[test]
    fn units_must_be_ns_and_pf() {
        let (path, text) = case("units/sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let shown = path.display().to_string();
        let error = message(corner_of(&path, &models()));
        assert!(error.starts_with(&shown) && error.contains("time_unit is 1ps"), "{error}");

        let ns = edited(&text, "time_unit : \"1ps\";", "time_unit : \"1ns\";");
        let error = message(corner_from(&path, &ns, &models()));
        assert!(error.starts_with(&shown) && error.contains("capacitive_load_unit is (1, ff)"), "{error}");
        let pf = edited(&ns, "capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);");
        corner_from(&path, &pf, &models()).unwrap();

        // The units next to ours
        for (from, to, expected) in [
            ("time_unit : \"1ns\";", "time_unit : \"100ps\";", "time_unit is 100ps"),
            ("capacitive_load_unit (1,pf);", "capacitive_load_unit (10,pf);", "capacitive_load_unit is (10, pf)"),
            ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1000,ff);", "capacitive_load_unit is (1000, ff)"),
        ] {
            let error = message(corner_from(&path, &edited(&pf, from, to), &models()));
            assert!(error.starts_with(&shown) && error.contains(expected), "{error}");
        }
    }

    #[test]
    fn unreadable_header_values_fail() {
        let (path, text) = case("units/sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let shown = path.display();

        // liberty-db would give each of these Liberty's default: 1ns, 1 and 0.
        for (from, to, expected) in [
            ("time_unit : \"1ps\";", "time_unit : \"1us\";", "line 28: liberty-db cannot read the value of time_unit"),
            (
                "slew_derate_from_library : 1;",
                "slew_derate_from_library : one;",
                "line 58: liberty-db cannot read the value of slew_derate_from_library",
            ),
            (
                "    temperature : 25;",
                "    temperature : warm;",
                "line 65: liberty-db cannot read the value of operating_conditions temperature",
            ),
        ] {
            let error = message(corner_from(&path, &edited(&text, from, to), &models()));
            assert_eq!(error, format!("{shown}: {expected}"));
        }
    }

    #[test]
    fn cell_names_of_a_written_library() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let sample = root.join("reports/wholepad_sg13g2_io_fast_1p65V_3p6V_m40C.lib");
        let names = [
            "sg13g2_IOPadIn",
            "sg13g2_IOPadInOut30mA",
            "sg13g2_IOPadOut16mA",
            "sg13g2_IOPadOut30mA",
            "sg13g2_IOPadOut4mA",
            "sg13g2_IOPadTriOut16mA",
        ];
        assert_eq!(cell_names(&sample).unwrap(), names);
        assert!(cell_names(&root.join("tests/cases/liberty/garbled.lib")).is_err());
        assert!(cell_names(&root.join("tests/cases/liberty/absent.lib")).is_err());
    }
}
