use std::collections::BTreeSet;
use std::fmt::Write;

use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::char::library::Failure;
use crate::char::model::{Cell, DriverWaveformTable, Library, Pin};
use crate::pending::{PENDING_FILE, Pending};
use crate::table::Table;

const PG_PINS: [(&str, &str); 4] =
    [("vdd", "primary_power"), ("vss", "primary_ground"), ("iovdd", "primary_power"), ("iovss", "primary_ground")];

pub fn write(library: &Library) -> String {
    let mut out = String::new();
    let header = &library.header;

    // Comment block
    out.push_str("/*\n");
    for line in &library.comment {
        // A "*/" inside a line would end the block early, so we break it up.
        writeln!(out, " * {}", line.replace("*/", "* /")).unwrap();
    }
    out.push_str(" */\n\n");

    writeln!(out, "library ({}) {{", library.name).unwrap();
    if let Some(first) = library.comment.first() {
        // A Liberty string cannot hold a double quote.
        writeln!(out, "  comment : \"{}\";", first.replace('"', "'")).unwrap();
    }
    out.push_str("  delay_model : table_lookup;\n");

    // Units
    for (name, value) in [
        ("time_unit", &header.time_unit),
        ("voltage_unit", &header.voltage_unit),
        ("current_unit", &header.current_unit),
        ("pulling_resistance_unit", &header.pulling_resistance_unit),
        ("leakage_power_unit", &header.leakage_power_unit),
    ] {
        writeln!(out, "  {name} : \"{value}\";").unwrap();
    }
    let (scale, unit) = &header.capacitive_load_unit;
    writeln!(out, "  capacitive_load_unit ({}, {unit});", number(*scale)).unwrap();

    // Thresholds and nominal conditions
    for (name, value) in [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("nom_process", header.nom_process),
        ("nom_voltage", header.nom_voltage),
        ("nom_temperature", header.nom_temperature),
    ] {
        writeln!(out, "  {name} : {};", number(value)).unwrap();
    }
    for (name, voltage) in &header.voltage_map {
        writeln!(out, "  voltage_map ({name}, {});", number(*voltage)).unwrap();
    }

    let conditions = &header.operating_conditions;
    writeln!(out, "  operating_conditions ({}) {{", conditions.name).unwrap();
    writeln!(out, "    process : {};", number(conditions.process)).unwrap();
    writeln!(out, "    temperature : {};", number(conditions.temperature)).unwrap();
    writeln!(out, "    voltage : {};", number(conditions.voltage)).unwrap();
    out.push_str("  }\n");
    writeln!(out, "  default_operating_conditions : {};", conditions.name).unwrap();

    // Table templates
    let sizes: BTreeSet<(usize, usize)> = library
        .cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timings)
        .flat_map(|timing| timing.tables())
        .map(|(_, table)| (table.rows(), table.columns()))
        .collect();
    for (rows, columns) in sizes {
        write_template(&mut out, &template(rows, columns), "total_output_net_capacitance");
    }

    // Driver waveforms
    let sizes: BTreeSet<(usize, usize)> =
        library.driver_waveforms.iter().map(|table| (table.index_1.len(), table.index_2.len())).collect();
    for (rows, columns) in sizes {
        write_template(&mut out, &waveform_template(rows, columns), "normalized_voltage");
    }
    for table in &library.driver_waveforms {
        write_driver_waveform(&mut out, table);
    }

    for cell in &library.cells {
        write_cell(&mut out, cell);
    }
    out.push_str("}\n");
    out
}

fn write_cell(out: &mut String, cell: &Cell) {
    writeln!(out, "  cell ({}) {{", cell.name).unwrap();
    writeln!(out, "    area : {};", number(cell.area)).unwrap();
    out.push_str("    pad_cell : true;\n");

    // Synthesis must not pick a pad as a buffer, so every cell is dont_use, as in the kit.
    out.push_str("    dont_touch : true;\n");
    out.push_str("    dont_use : true;\n");

    for (name, pg_type) in PG_PINS {
        writeln!(out, "    pg_pin ({name}) {{").unwrap();
        writeln!(out, "      pg_type : {pg_type};").unwrap();
        writeln!(out, "      voltage_name : {name};").unwrap();
        out.push_str("    }\n");
    }

    for pin in &cell.pins {
        write_pin(out, pin);
    }
    out.push_str("  }\n");
}

fn write_pin(out: &mut String, pin: &Pin) {
    writeln!(out, "    pin ({}) {{", pin.name).unwrap();
    writeln!(out, "      direction : {};", pin.direction.liberty()).unwrap();
    if pin.is_pad {
        out.push_str("      is_pad : true;\n");
    }
    if let Some(function) = &pin.function {
        writeln!(out, "      function : \"{function}\";").unwrap();
    }
    if let Some(three_state) = &pin.three_state {
        writeln!(out, "      three_state : \"{three_state}\";").unwrap();
    }
    writeln!(out, "      related_power_pin : {};", pin.related_power_pin).unwrap();
    writeln!(out, "      related_ground_pin : {};", pin.related_ground_pin).unwrap();
    if let Some((rise, fall)) = pin.capacitance {
        writeln!(out, "      capacitance : {};", number((rise + fall) / 2.0)).unwrap();
        writeln!(out, "      rise_capacitance : {};", number(rise)).unwrap();
        writeln!(out, "      fall_capacitance : {};", number(fall)).unwrap();
    }
    if let Some(max) = pin.max_capacitance {
        let own = if pin.timings.is_empty() { 0.0 } else { own_load(pin, "rise").min(own_load(pin, "fall")) };
        writeln!(out, "      max_capacitance : {};", significant(max + own, 9)).unwrap();
    }
    if let Some(max) = pin.max_transition {
        writeln!(out, "      max_transition : {};", number(max)).unwrap();
    }
    if let Some([rise, fall]) = &pin.driver_waveforms {
        writeln!(out, "      driver_waveform_rise : \"{rise}\";").unwrap();
        writeln!(out, "      driver_waveform_fall : \"{fall}\";").unwrap();
    }

    for timing in &pin.timings {
        out.push_str("      timing () {\n");
        writeln!(out, "        related_pin : \"{}\";", timing.related_pin).unwrap();
        writeln!(out, "        timing_sense : {};", timing.timing_sense).unwrap();
        writeln!(out, "        timing_type : {};", timing.timing_type).unwrap();
        for (name, table) in timing.tables() {
            write_table(out, name, table, own_load(pin, name));
        }
        out.push_str("      }\n");
    }
    out.push_str("    }\n");
}

/// OpenSTA adds a driving pin's own capacitance to the load of its net, on a rising edge
/// the rise_capacitance and on a falling one the fall_capacitance. Our tables hold the load
/// outside the cell, so we write the load index of such a pin with the capacitance added
/// as the file states it.
pub fn own_load(pin: &Pin, table: &str) -> f64 {
    let written = |value: f64| number(value).parse::<f64>().expect("number writes a readable value");
    match pin.capacitance {
        Some((rise, _)) if table.contains("rise") => written(rise),
        Some((_, fall)) => written(fall),
        None => 0.0,
    }
}

fn write_table(out: &mut String, name: &str, table: &Table, own_load: f64) {
    let list = |values: &[f64], digits| values.iter().map(|&v| significant(v, digits)).collect::<Vec<_>>().join(", ");

    // Nine digits keep the sum exact, so that a load that OpenSTA adds up to an index value
    // meets it.
    let index_2: Vec<f64> = table.index_2.iter().map(|load| load + own_load).collect();
    let digits = if own_load == 0.0 { 6 } else { 9 };

    writeln!(out, "        {name} ({}) {{", template(table.rows(), table.columns())).unwrap();
    writeln!(out, "          index_1 (\"{}\");", list(&table.index_1, 6)).unwrap();
    writeln!(out, "          index_2 (\"{}\");", list(&index_2, digits)).unwrap();
    write_values(out, &table.values, "          ");
    out.push_str("        }\n");
}

fn write_template(out: &mut String, name: &str, variable_2: &str) {
    writeln!(out, "  lu_table_template ({name}) {{").unwrap();
    out.push_str("    variable_1 : input_net_transition;\n");
    writeln!(out, "    variable_2 : {variable_2};").unwrap();
    out.push_str("  }\n");
}

/// A values attribute with a row a line, its rows indented two spaces past `indent`.
fn write_values(out: &mut String, rows: &[Vec<f64>], indent: &str) {
    writeln!(out, "{indent}values ( \\").unwrap();
    for (i, row) in rows.iter().enumerate() {
        let end = if i + 1 == rows.len() { "" } else { "," };
        let row: Vec<String> = row.iter().map(|&value| number(value)).collect();
        writeln!(out, "{indent}  \"{}\"{end} \\", row.join(", ")).unwrap();
    }
    writeln!(out, "{indent});").unwrap();
}

fn template(rows: usize, columns: usize) -> String {
    format!("delay_template_{rows}x{columns}")
}

fn waveform_template(rows: usize, columns: usize) -> String {
    format!("driver_waveform_template_{rows}x{columns}")
}

fn write_driver_waveform(out: &mut String, table: &DriverWaveformTable) {
    let list = |values: &[f64]| values.iter().map(|&v| number(v)).collect::<Vec<_>>().join(", ");
    writeln!(out, "  normalized_driver_waveform ({}) {{", waveform_template(table.index_1.len(), table.index_2.len()))
        .unwrap();
    writeln!(out, "    driver_waveform_name : \"{}\";", table.name).unwrap();
    writeln!(out, "    index_1 (\"{}\");", list(&table.index_1)).unwrap();
    writeln!(out, "    index_2 (\"{}\");", list(&table.index_2)).unwrap();
    write_values(out, &table.values, "    ");
    out.push_str("  }\n");
}

/// Six significant digits with trailing zeros dropped.
pub fn number(value: f64) -> String {
    significant(value, 6)
}

/// As with C's %g, magnitudes below 1e-4 or from 10 to the power `digits` up are written
/// with an exponent.
fn significant(value: f64, digits: i32) -> String {
    if value == 0.0 {
        return "0".to_string();
    }

    // NaN and infinities are written as Rust spells them, so that any reader of the file fails on them.
    if !value.is_finite() {
        return value.to_string();
    }

    let places = (digits - 1) as usize;
    let scientific = format!("{value:.places$e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("{:e} always writes an exponent");
    let exponent: i32 = exponent.parse().expect("{:e} writes an integer exponent");
    if (-4..digits).contains(&exponent) {
        let decimals = (digits - 1 - exponent) as usize;
        trim_zeros(&format!("{value:.decimals$}"))
    } else {
        format!("{}e{exponent}", trim_zeros(mantissa))
    }
}

fn trim_zeros(text: &str) -> String {
    if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text.to_string() }
}

/// Moves the staged Liberty files into `lib` when every cell left out of them and every
/// kit corner not built stands on the pending list, and no left-out row of the list names
/// a cell that was built. Otherwise the files stay staged and the build fails.
pub fn publish(staging: &Path, lib: &Path, failures: &[Failure], unbuilt: &[String], pending: &Pending) -> Result<()> {
    let mut unlisted = Vec::new();
    for failure in failures {
        match pending.left_out(&failure.cell, &failure.corner) {
            Some(row) => println!("{failure}\n  left out under {}", row.key),
            None => unlisted.push(failure),
        }
    }
    let left_out: Vec<(String, String)> =
        failures.iter().map(|failure| (failure.cell.clone(), failure.corner.clone())).collect();
    let stale = pending.stale(&left_out, unbuilt);
    if !unlisted.is_empty() || !stale.is_empty() {
        for failure in &unlisted {
            eprintln!("{failure}");
        }
        for row in &stale {
            eprintln!("{PENDING_FILE}: {} names no cell that was left out, so the row must go", row.key);
        }
        bail!(
            "{} cells were left out that {PENDING_FILE} does not name and {} of its left-out rows name no left-out \
             cell, so the libraries stay in {} and no Verilog or SDF is written",
            unlisted.len(),
            stale.len(),
            staging.display()
        );
    }
    if !staging.is_dir() {
        bail!("{} holds no library to publish", staging.display());
    }
    if lib.exists() {
        std::fs::remove_dir_all(lib).with_context(|| format!("cannot clear {}", lib.display()))?;
    }
    std::fs::rename(staging, lib).with_context(|| format!("cannot move {} to {}", staging.display(), lib.display()))
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};
    use std::process::Command;

    use super::*;
    use crate::char::model::{Direction, Timing};
    use crate::kit::liberty::Header;
    use crate::kit::liberty::OperatingConditions;

    fn header() -> Header {
        Header {
            time_unit: "1ns".to_string(),
            voltage_unit: "1V".to_string(),
            current_unit: "1uA".to_string(),
            pulling_resistance_unit: "1kohm".to_string(),
            leakage_power_unit: "1pW".to_string(),
            capacitive_load_unit: (1.0, "pf".to_string()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_lower_threshold_pct_fall: 10.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_upper_threshold_pct_fall: 90.0,
            slew_derate_from_library: 1.0,
            nom_process: 1.0,
            nom_voltage: 1.2,
            nom_temperature: 25.0,
            voltage_map: vec![
                ("vdd".to_string(), 1.2),
                ("iovdd".to_string(), 3.3),
                ("iovss".to_string(), 0.0),
                ("vss".to_string(), 0.0),
            ],
            operating_conditions: OperatingConditions {
                name: "typ_1p2V_3p3V_25C".to_string(),
                process: 1.0,
                temperature: 25.0,
                voltage: 1.2,
            },
        }
    }

    // Made-up values with every corner different, so a swapped axis would change the delay.
    fn table(base: f64) -> Table {
        Table::new(
            vec![0.02, 0.5, 2.5],
            vec![1.0, 4.0, 10.0],
            vec![
                vec![base, base + 0.3, base + 0.9],
                vec![base + 0.1, base + 0.45, base + 1.1],
                vec![base + 0.5, base + 0.8, base + 1.6],
            ],
        )
        .unwrap()
    }

    fn timing(related_pin: &str, timing_sense: &str, timing_type: &str, base: f64) -> Timing {
        Timing {
            related_pin: related_pin.to_string(),
            timing_sense: timing_sense.to_string(),
            timing_type: timing_type.to_string(),
            cell_rise: table(base),
            cell_fall: table(base + 0.2),
            rise_transition: table(base - 0.6),
            fall_transition: table(base - 0.7),
        }
    }

    // Made-up times, a row for each input transition, every row different.
    fn waveform(name: &str, offset: f64) -> DriverWaveformTable {
        DriverWaveformTable {
            name: name.to_string(),
            index_1: vec![0.12, 3.5],
            index_2: vec![0.0, 0.1, 0.5, 0.9, 1.0],
            values: vec![vec![0.0, 0.02, 0.06 + offset, 0.17, 0.3], vec![0.0, 0.6, 1.8 + offset, 4.1, 8.0]],
        }
    }

    fn pin(name: &str, direction: Direction, supply: (&str, &str)) -> Pin {
        Pin {
            name: name.to_string(),
            direction,
            function: None,
            three_state: None,
            is_pad: false,
            related_power_pin: supply.0.to_string(),
            related_ground_pin: supply.1.to_string(),
            capacitance: None,
            max_capacitance: None,
            max_transition: None,
            driver_waveforms: None,
            timings: Vec::new(),
        }
    }

    /// One bidirectional cell, so that every kind of pin and arc is written.
    fn library() -> Library {
        let core = ("vdd", "vss");
        let ring = ("iovdd", "iovss");

        let mut c2p = pin("c2p", Direction::Input, core);
        c2p.capacitance = Some((0.0021, 0.0025));
        c2p.max_transition = Some(2.5);

        let mut c2p_en = pin("c2p_en", Direction::Input, core);
        c2p_en.capacitance = Some((0.0031, 0.0029));
        c2p_en.max_transition = Some(2.5);

        let mut pad = pin("pad", Direction::Inout, ring);
        pad.function = Some("c2p".to_string());
        pad.three_state = Some("!c2p_en".to_string());
        pad.is_pad = true;
        pad.capacitance = Some((1.45, 1.55));
        pad.max_capacitance = Some(10.0);
        pad.max_transition = Some(2.5);
        pad.timings = vec![
            timing("c2p", "positive_unate", "combinational", 1.0),
            timing("c2p_en", "positive_unate", "three_state_enable", 1.1),
            timing("c2p_en", "negative_unate", "three_state_disable", 0.9),
        ];

        pad.driver_waveforms = Some(["pad_edge_rise".to_string(), "pad_edge_fall".to_string()]);

        let mut p2c = pin("p2c", Direction::Output, core);
        p2c.function = Some("pad".to_string());
        p2c.max_capacitance = Some(0.24);
        let grid = |base: f64| {
            Table::new(
                vec![0.12, 3.5],
                vec![0.024, 0.096, 0.24],
                vec![vec![base, base + 0.1, base + 0.25], vec![base + 0.5, base + 0.65, base + 0.7]],
            )
            .unwrap()
        };
        p2c.timings = vec![Timing {
            related_pin: "pad".to_string(),
            timing_sense: "positive_unate".to_string(),
            timing_type: "combinational".to_string(),
            cell_rise: grid(0.1),
            cell_fall: grid(0.4),
            rise_transition: grid(0.06),
            fall_transition: grid(0.13),
        }];

        Library {
            name: "wholepad_test".to_string(),
            comment: vec![
                "Generated by wholepad for a unit test. Do not edit by hand.".to_string(),
                "Made-up tables.".to_string(),
            ],
            header: header(),
            driver_waveforms: vec![waveform("pad_edge_rise", 0.0), waveform("pad_edge_fall", 0.1)],
            cells: vec![Cell {
                name: "sg13g2_IOPadInOut30mA".to_string(),
                area: 14400.0,
                pins: vec![c2p, c2p_en, pad, p2c],
            }],
        }
    }

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("wholepad-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn run(command: &mut Command) -> String {
        let output = command.output().unwrap_or_else(|error| panic!("cannot start {command:?}: {error}"));
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "{command:?} failed:\n{text}");
        text
    }

    fn write_files(folder: &Path) -> PathBuf {
        let path = folder.join("test.lib");
        std::fs::write(&path, write(&library())).unwrap();
        path
    }

    #[test]
    fn numbers_have_six_significant_digits() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(1.0), "1");
        assert_eq!(number(14400.0), "14400");
        assert_eq!(number(0.0829273), "0.0829273");
        assert_eq!(number(1.23456789), "1.23457");
        assert_eq!(number(-0.083333333), "-0.0833333");
        assert_eq!(number(9.9999999), "10");
        assert_eq!(number(123456789.0), "1.23457e8");
        assert_eq!(number(0.0000012345678), "1.23457e-6");
        assert_eq!(number(0.0001), "0.0001");
        assert_eq!(number(0.00009), "9e-5");
        assert_eq!(number(999999.7), "1e6");
        assert_eq!(number(f64::NAN), "NaN");
    }

    #[test]
    fn a_driving_pin_with_a_capacitance_has_it_in_its_load_index() {
        let text = write(&library());
        let pad = &text[text.find("pin (pad)").unwrap()..text.find("pin (p2c)").unwrap()];
        assert!(pad.contains("max_capacitance : 11.45;"), "{pad}");
        let enable = &pad[pad.find("three_state_enable").unwrap()..];
        let rise = &enable[enable.find("cell_rise").unwrap()..];
        assert!(rise.contains("index_2 (\"2.45, 5.45, 11.45\")"), "{enable}");
        let fall = &enable[enable.find("cell_fall").unwrap()..];
        assert!(fall.contains("index_2 (\"2.55, 5.55, 11.55\")"), "{enable}");

        // The index holds the capacitance as written, to the last digit.
        let mut measured = library();
        measured.cells[0].pins[2].capacitance = Some((0.15975632, 0.1595949));
        let text = write(&measured);
        assert!(text.contains("rise_capacitance : 0.159756;"), "{text}");
        assert!(text.contains("index_2 (\"1.159756, 4.159756, 10.159756\")"), "{text}");
        assert!(text.contains("index_2 (\"1.159595, 4.159595, 10.159595\")"), "{text}");
        assert!(text.contains("max_capacitance : 10.159595;"), "{text}");

        // p2c carries no capacitance, so its index is the load as the tables hold it.
        let p2c = &text[text.find("pin (p2c)").unwrap()..];
        assert!(p2c.contains("index_2 (\"0.024, 0.096, 0.24\")"), "{p2c}");
        assert!(p2c.contains("max_capacitance : 0.24;"), "{p2c}");
    }

    #[test]
    fn same_input_gives_same_bytes() {
        assert_eq!(write(&library()), write(&library()));
    }

    #[test]
    fn opensta_reads_it_and_interpolates_as_we_do() {
        let folder = folder("liberty-sta");
        let lib = write_files(&folder);
        std::fs::write(
            folder.join("top.v"),
            "module top (a, en, p, y);\n  input a, en;\n  inout p;\n  output y;\n  \
             sg13g2_IOPadInOut30mA u (.c2p(a), .c2p_en(en), .pad(p), .p2c(y));\nendmodule\n",
        )
        .unwrap();

        // One point between the grid points and one past both last ones.
        let points = [(1.3, 6.5), (3.1, 12.0)];
        let mut script = format!(
            "read_liberty {}\nread_verilog {}\nlink_design top\nputs \"cell [get_full_name [get_lib_cells */*]]\"\n",
            lib.display(),
            folder.join("top.v").display()
        );
        for (transition, load) in points {
            script.push_str(&format!(
                "set_input_transition {transition} [get_ports a]\n\
                 set_load {load} [get_ports p]\n\
                 report_dcalc -from [get_pins u/c2p] -to [get_pins u/pad] -digits 6\n"
            ));
        }
        script.push_str("report_dcalc -from [get_pins u/c2p_en] -to [get_pins u/pad]\n");
        script.push_str("report_dcalc -from [get_pins u/pad] -to [get_pins u/p2c]\n");
        std::fs::write(folder.join("dcalc.tcl"), script).unwrap();

        let text = run(Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(folder.join("dcalc.tcl")));
        assert!(!text.to_lowercase().contains("warning"), "OpenSTA warned:\n{text}");
        assert!(!text.to_lowercase().contains("error"), "OpenSTA reported an error:\n{text}");
        assert!(text.contains("cell wholepad_test/sg13g2_IOPadInOut30mA\n"), "{text}");
        for arc in ["c2p_en ^ -> pad Z1", "c2p_en v -> pad 1Z", "pad ^ -> p2c ^"] {
            assert!(text.contains(arc), "no {arc} in\n{text}");
        }

        // OpenSTA adds the pad's own rise or fall capacitance to the stated load, and our
        // written index holds it, so each figure is our table at the stated load.
        let library = library();
        let timing = &library.cells[0].pins[2].timings[0];
        let figures: Vec<f64> = text
            .split("Arc type: tristate")
            .next()
            .unwrap()
            .lines()
            .filter_map(|line| line.strip_prefix("Delay = ").or_else(|| line.strip_prefix("Slew = ")))
            .map(|value| value.trim().parse().unwrap())
            .collect();
        let expected: Vec<f64> = points
            .iter()
            .flat_map(|&(x1, x2)| {
                [
                    timing.cell_rise.lookup(x1, x2),
                    timing.rise_transition.lookup(x1, x2),
                    timing.cell_fall.lookup(x1, x2),
                    timing.fall_transition.lookup(x1, x2),
                ]
            })
            .collect();
        assert_eq!(figures.len(), expected.len(), "{text}");
        for (figure, expected) in figures.iter().zip(expected) {
            assert!((figure - expected).abs() < 1e-5, "OpenSTA {figure}, ours {expected}\n{text}");
        }
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn kit_reader_reads_it_back() {
        let folder = folder("liberty-reader");
        let lib = write_files(&folder);

        let header = crate::kit::liberty::read_header(&lib).unwrap();
        assert_eq!(format!("{header:?}"), format!("{:?}", library().header));

        let tables = crate::kit::liberty::read_tables(&lib, &["sg13g2_IOPadInOut30mA"]).unwrap();
        assert_eq!(tables.len(), 16);
        for pin in &library().cells[0].pins {
            for timing in &pin.timings {
                for (kind, written) in timing.tables() {
                    let read = tables
                        .iter()
                        .find(|table| {
                            table.pin == pin.name
                                && table.related_pin == timing.related_pin
                                && table.timing_type == timing.timing_type
                                && table.timing_sense == timing.timing_sense
                                && table.kind == kind
                        })
                        .unwrap();
                    let own =
                        pin.capacitance.map_or(0.0, |(rise, fall)| if kind.contains("rise") { rise } else { fall });
                    let index_2: Vec<f64> = written.index_2.iter().map(|load| load + own).collect();
                    assert_eq!((&read.table.index_1, &read.table.index_2), (&written.index_1, &index_2));
                    for (read_row, written_row) in read.table.values.iter().zip(&written.values) {
                        for (read_value, written_value) in read_row.iter().zip(written_row) {
                            assert!(
                                (read_value - written_value).abs() < 1e-12,
                                "{kind}: {read_value} against {written_value}"
                            );
                        }
                    }
                }
            }
        }
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn yosys_reads_it() {
        let folder = folder("liberty-yosys");
        let lib = write_files(&folder);
        let text = run(Command::new("yosys").arg("-p").arg(format!("read_liberty -lib {}", lib.display())));
        assert!(!text.to_lowercase().contains("warning"), "Yosys warned:\n{text}");
        assert!(text.contains("Imported 1 cell types"), "{text}");
        std::fs::remove_dir_all(folder).unwrap();
    }
}
