use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::kit::liberty::cell_names;
use crate::views::liberty::number;

/// The top module of the mapping design.
pub const TOP: &str = "mapping";

/// One corner's Liberty file and the cells the design instantiates against it.
#[derive(Clone, Debug)]
pub struct Library {
    pub corner: String,
    pub liberty: PathBuf,
    pub cells: Vec<String>,
}

/// The mapped design as `stat -liberty` counts it.
#[derive(Clone, Debug, PartialEq)]
pub struct Mapped {
    pub cells: BTreeMap<String, usize>,
    pub area: f64,
}

/// Maps the design against every corner's Liberty file, writes the report and fails
/// naming each corner that did not map cleanly.
pub fn run(libraries: &[Library], design: &Path, work: &Path, report: &Path) -> Result<()> {
    ensure!(!libraries.is_empty(), "no Liberty file to map");

    let mut outcomes = Vec::new();
    for library in libraries {
        let cells: Vec<&str> = library.cells.iter().map(String::as_str).collect();
        let outcome = map(&library.liberty, &cells, design, &work.join(&library.corner));
        outcomes.push((library, outcome));
    }

    write_report(&outcomes, report)?;

    let failed: Vec<String> = outcomes
        .iter()
        .filter_map(|(library, outcome)| outcome.as_ref().err().map(|error| format!("{}: {error:#}", library.corner)))
        .collect();
    if !failed.is_empty() {
        bail!("Yosys mapping failed at these corners:\n{}", failed.join("\n"));
    }
    Ok(())
}

/// Runs Yosys on the design that instantiates `cells` against one Liberty file. It fails
/// on a non-zero exit, on any warning or error line, on a cell the Liberty file lacks,
/// and on a cell of the Liberty file that the mapped design does not hold.
pub fn map(liberty: &Path, cells: &[&str], design: &Path, work: &Path) -> Result<Mapped> {
    ensure!(!cells.is_empty(), "{}: no cell to instantiate", liberty.display());
    let mut faults = Vec::new();

    // Cells of the Liberty file
    let held = match cell_names(liberty) {
        Ok(held) => Some(held),
        Err(error) => {
            faults.push(format!("{error:#}"));
            None
        }
    };
    if let Some(held) = &held {
        for cell in cells {
            if !held.iter().any(|name| name == cell) {
                faults.push(format!("the design instantiates {cell}, which the Liberty file lacks"));
            }
        }
    }

    // Yosys run
    std::fs::create_dir_all(work).with_context(|| format!("cannot create {}", work.display()))?;
    let verilog = work.join("mapping.v");
    let stat = work.join("stat.json");
    let script = work.join("mapping.ys");
    let log = work.join("yosys.log");
    for old in [&stat, &log] {
        if old.exists() {
            std::fs::remove_file(old).with_context(|| format!("cannot remove {}", old.display()))?;
        }
    }
    std::fs::write(&verilog, top(design, cells)?).with_context(|| format!("cannot write {}", verilog.display()))?;
    std::fs::write(&script, yosys_script(liberty, &verilog, &stat)?)
        .with_context(|| format!("cannot write {}", script.display()))?;

    let output = Command::new("yosys")
        .arg("-s")
        .arg(&script)
        .output()
        .context("cannot run yosys, which the mapping check needs")?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log, &text).with_context(|| format!("cannot write {}", log.display()))?;

    if !output.status.success() {
        faults.push(format!("yosys exited with {}", output.status));
    }
    for line in text.lines() {
        let lower = line.to_lowercase();
        if lower.contains("warning") || lower.contains("error") {
            faults.push(format!("yosys: {}", line.trim()));
        }
    }

    // Mapped cells
    let mapped = if output.status.success() {
        match std::fs::read_to_string(&stat)
            .with_context(|| format!("cannot read {}", stat.display()))
            .and_then(|json| read_stat(&json).with_context(|| format!("{}", stat.display())))
        {
            Ok(mapped) => Some(mapped),
            Err(error) => {
                faults.push(format!("{error:#}"));
                None
            }
        }
    } else {
        None
    };
    if let (Some(held), Some(mapped)) = (&held, &mapped) {
        for cell in held {
            if !mapped.cells.contains_key(cell) {
                faults.push(format!("the mapped design holds no {cell}, a cell of the Liberty file"));
            }
        }
        for cell in mapped.cells.keys() {
            if !held.contains(cell) {
                faults.push(format!("the mapped design holds {cell}, which is not a cell of the Liberty file"));
            }
        }
        match imported(&text) {
            Some(count) if count == held.len() => {}
            Some(count) => faults.push(format!("Yosys imported {count} cells and we read {}", held.len())),
            None => faults.push("the Yosys log does not say how many cells it imported".to_string()),
        }
    }

    if !faults.is_empty() {
        bail!("{} (log in {}):\n  {}", liberty.display(), log.display(), faults.join("\n  "));
    }
    mapped.ok_or_else(|| anyhow!("{}: Yosys gave no statistics", liberty.display()))
}

/// The design's text: one module whose ports are the ports that the cells' files in
/// `design` declare, and whose body is those files in the order of `cells`.
pub fn top(design: &Path, cells: &[&str]) -> Result<String> {
    let mut ports: Vec<String> = Vec::new();
    let mut body = String::new();
    for cell in cells {
        let path = design.join(format!("{cell}.v"));
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("the mapping design has no file for {cell}: cannot read {}", path.display()))?;

        let before = ports.len();
        for (number, line) in text.lines().enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(&first) = words.first() else { continue };
            if !["input", "output", "inout"].contains(&first) {
                continue;
            }
            let name = match words[..] {
                [_, name] => name.strip_suffix(';'),
                _ => None,
            }
            .filter(|name| !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'))
            .ok_or_else(|| {
                anyhow!("{}: line {}: a port is declared as \"{first} NAME;\"", path.display(), number + 1)
            })?;
            ensure!(!ports.iter().any(|port| port == name), "{}: port {name} is declared twice", path.display());
            ports.push(name.to_string());
        }
        ensure!(ports.len() > before, "{}: declares no port", path.display());

        writeln!(body, "  // {cell}").unwrap();
        for line in text.lines().filter(|line| !line.trim().is_empty()) {
            writeln!(body, "  {}", line.trim()).unwrap();
        }
    }
    Ok(format!("module {TOP} ({});\n{body}endmodule\n", ports.join(", ")))
}

fn yosys_script(liberty: &Path, verilog: &Path, stat: &Path) -> Result<String> {
    let quoted = |path: &Path| -> Result<String> {
        let text = path.to_str().ok_or_else(|| anyhow!("{}: path is not UTF-8", path.display()))?;
        ensure!(!text.contains('"'), "{text}: a path for Yosys may not hold a double quote");
        Ok(format!("\"{text}\""))
    };
    let liberty = quoted(liberty)?;
    Ok(format!(
        "read_liberty -lib {liberty}\n\
         read_verilog {}\n\
         hierarchy -check -top {TOP}\n\
         synth -top {TOP}\n\
         tee -q -o {} stat -json -liberty {liberty}\n",
        quoted(verilog)?,
        quoted(stat)?
    ))
}

/// The count in Yosys's "Imported N cell types from liberty file." line.
fn imported(log: &str) -> Option<usize> {
    log.lines().find_map(|line| {
        line.trim().strip_prefix("Imported ")?.strip_suffix(" cell types from liberty file.")?.parse().ok()
    })
}

/// Reads the cell counts and the area of the design from `stat -json`. We read only
/// the "design" object, whose lines Yosys writes one attribute to a line.
pub fn read_stat(json: &str) -> Result<Mapped> {
    let mut lines = json.lines().map(str::trim).skip_while(|line| *line != "\"design\": {");
    ensure!(lines.next().is_some(), "stat holds no \"design\" object");

    let mut area = None;
    let mut cells = BTreeMap::new();
    let mut in_cells = false;
    for line in lines {
        let line = line.trim_end_matches(',');
        if in_cells {
            if line == "}" {
                in_cells = false;
                continue;
            }
            let (name, count) = attribute(line).ok_or_else(|| anyhow!("cannot read the cell count \"{line}\""))?;
            let count: usize = count.parse().with_context(|| format!("cannot read the cell count \"{line}\""))?;
            ensure!(cells.insert(name.to_string(), count).is_none(), "{name} is counted twice");
        } else if line == "\"num_cells_by_type\": {" {
            in_cells = true;
        } else if line == "}" {
            break;
        } else if let Some(("area", value)) = attribute(line) {
            let value: f64 = value.parse().with_context(|| format!("cannot read the area \"{line}\""))?;
            ensure!(value.is_finite() && value >= 0.0, "the area {value} is not a finite size");
            area = Some(value);
        }
    }
    ensure!(!in_cells, "the cell counts are not closed");
    let area = area.ok_or_else(|| anyhow!("the design object has no area"))?;
    ensure!(!cells.is_empty(), "the design object counts no cells by type");
    Ok(Mapped { cells, area })
}

fn attribute(line: &str) -> Option<(&str, &str)> {
    let (name, value) = line.split_once(':')?;
    let name = name.trim().strip_prefix('"')?.strip_suffix('"')?;
    Some((name, value.trim()))
}

fn write_report(outcomes: &[(&Library, Result<Mapped>)], report: &Path) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Yosys mapping\n").unwrap();
    writeln!(
        text,
        "This report is generated by `cargo run --release -- check` (src/check/mapping.rs) from the Liberty \
         files of `cargo run --release -- build`. Do not edit it by hand.\n"
    )
    .unwrap();
    writeln!(
        text,
        "For each corner we read the Liberty file into Yosys with `read_liberty -lib`, read a design that \
         instantiates every cell the file holds, check the hierarchy, run `synth -top {TOP}` and count the \
         mapped cells with `stat -liberty`. The design is made of one file per cell in tests/cases/mapping, \
         each of which connects the signal pins of one pad cell to ports of the top module. Every pad cell \
         is dont_use and the design holds no logic, so synthesis has nothing to map and keeps the pad cells. \
         A corner passes when Yosys exits with 0 and prints no warning or error, and the mapped design holds \
         every cell of the Liberty file and no other cell.\n"
    )
    .unwrap();
    writeln!(
        text,
        "The kit's Verilog also gives each pad the supply ports iovdd, iovss, vdd and vss. Our Liberty files \
         hold them as pg_pin groups, of which `read_liberty` makes no ports, so the design leaves them out.\n"
    )
    .unwrap();

    writeln!(text, "| corner | cells | area | result |").unwrap();
    writeln!(text, "|---|---|---:|---|").unwrap();
    for (library, outcome) in outcomes {
        let (area, result) = match outcome {
            Ok(mapped) => (number(mapped.area), "PASS"),
            Err(_) => ("".to_string(), "FAIL"),
        };
        writeln!(text, "| {} | {} | {area} | {result} |", library.corner, library.cells.join(", ")).unwrap();
    }

    let failures: Vec<_> = outcomes.iter().filter(|(_, outcome)| outcome.is_err()).collect();
    if !failures.is_empty() {
        writeln!(text, "\n## Faults\n").unwrap();
        for (library, outcome) in failures {
            let error = outcome.as_ref().expect_err("kept only failures");
            writeln!(text, "{}:\n\n```\n{error:#}\n```\n", library.corner).unwrap();
        }
    }

    if let Some(folder) = report.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    std::fs::write(report, text).with_context(|| format!("cannot write {}", report.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::cells::LIBRARY;

    const DESIGN: &str = "tests/cases/mapping";
    const SAMPLE: &str = "reports/wholepad_sg13g2_io_fast_1p65V_3p6V_m40C.lib";

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("wholepad-mapping-{name}-{}", std::process::id()));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).unwrap();
        }
        folder
    }

    #[test]
    fn the_sample_liberty_maps() {
        let work = folder("sample");
        let cells = cell_names(Path::new(SAMPLE)).unwrap();
        let mut library = crate::char::cells::LIBRARY.to_vec();
        library.sort();
        assert_eq!(cells, library);
        let cells: Vec<&str> = cells.iter().map(String::as_str).collect();

        let mapped = map(Path::new(SAMPLE), &cells, Path::new(DESIGN), &work).unwrap();
        assert_eq!(mapped.cells, cells.iter().map(|cell| (cell.to_string(), 1)).collect::<BTreeMap<_, _>>());
        assert_eq!(mapped.area, 6.0 * 14400.0);
        std::fs::remove_dir_all(work).unwrap();
    }

    #[test]
    fn a_garbled_cell_fails() {
        let work = folder("garbled");
        let cells = ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"];
        let design = Path::new(DESIGN);
        map(&Path::new(DESIGN).join("two_cells.lib"), &cells, design, &work).unwrap();

        // The same file with the direction of pin c2p taken out.
        let error = map(&Path::new(DESIGN).join("garbled_cell.lib"), &cells, design, &work).unwrap_err();
        let error = format!("{error:#}");
        assert!(error.contains("invalid direction for pin c2p on cell sg13g2_IOPadOut4mA"), "{error}");
        std::fs::remove_dir_all(work).unwrap();
    }

    #[test]
    fn a_cell_absent_from_the_liberty_fails_naming_it() {
        let work = folder("absent");
        let cells = ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"];
        let error = map(&Path::new(DESIGN).join("two_cells.lib"), &cells, Path::new(DESIGN), &work).unwrap_err();
        let error = format!("{error:#}");
        assert!(error.contains("instantiates sg13g2_IOPadOut16mA, which the Liberty file lacks"), "{error}");
        std::fs::remove_dir_all(work).unwrap();
    }

    #[test]
    fn a_cell_of_the_liberty_left_out_fails_naming_it() {
        for (kept, left_out) in [("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"), ("sg13g2_IOPadOut4mA", "sg13g2_IOPadIn")] {
            let work = folder("left-out");
            let error = map(&Path::new(DESIGN).join("two_cells.lib"), &[kept], Path::new(DESIGN), &work).unwrap_err();
            let error = format!("{error:#}");
            assert!(error.contains(&format!("holds no {left_out}, a cell of the Liberty file")), "{error}");
            assert!(!error.contains(&format!("holds no {kept}")), "{error}");
            std::fs::remove_dir_all(work).unwrap();
        }
    }

    #[test]
    fn a_warning_alone_fails() {
        let work = folder("implicit");
        let design = work.join("design");
        std::fs::create_dir_all(&design).unwrap();
        std::fs::copy(Path::new(DESIGN).join("sg13g2_IOPadIn.v"), design.join("sg13g2_IOPadIn.v")).unwrap();

        // An undeclared net is declared implicitly, and Yosys warns but exits with 0.
        std::fs::write(
            design.join("sg13g2_IOPadOut4mA.v"),
            "input out4ma_c2p;\nsg13g2_IOPadOut4mA out4ma (.pad(loose), .c2p(out4ma_c2p));\n",
        )
        .unwrap();
        let error =
            map(&Path::new(DESIGN).join("two_cells.lib"), &["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"], &design, &work)
                .unwrap_err();
        let error = format!("{error:#}");
        assert!(error.contains("is implicitly declared"), "{error}");
        assert!(!error.contains("exited with"), "{error}");
        std::fs::remove_dir_all(work).unwrap();
    }

    #[test]
    fn a_missing_or_garbled_design_file_fails() {
        let work = folder("design");
        std::fs::create_dir_all(&work).unwrap();
        let error = top(&work, &["sg13g2_IOPadIn"]).unwrap_err();
        assert!(format!("{error:#}").contains("no file for sg13g2_IOPadIn"), "{error:#}");

        std::fs::write(work.join("sg13g2_IOPadIn.v"), "inout in_pad, in_p2c;\n").unwrap();
        let error = top(&work, &["sg13g2_IOPadIn"]).unwrap_err();
        assert!(format!("{error:#}").contains("line 1"), "{error:#}");

        std::fs::write(work.join("sg13g2_IOPadIn.v"), "sg13g2_IOPadIn in ();\n").unwrap();
        assert!(format!("{:#}", top(&work, &["sg13g2_IOPadIn"]).unwrap_err()).contains("declares no port"));

        std::fs::write(work.join("sg13g2_IOPadIn.v"), "inout in_pad;\n").unwrap();
        std::fs::write(work.join("sg13g2_IOPadOut4mA.v"), "inout in_pad;\n").unwrap();
        let error = top(&work, &["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]).unwrap_err();
        assert!(format!("{error:#}").contains("in_pad is declared twice"), "{error:#}");
        std::fs::remove_dir_all(work).unwrap();
    }

    #[test]
    fn stat_is_read_and_garbled_stat_fails() {
        let stat = "{\n   \"modules\": {\n      \"\\\\mapping\": {\n         \"area\": 1.0,\n         \
                    \"num_cells_by_type\": {\n            \"x\": 9\n         }\n      }\n   },\n      \
                    \"design\": {\n         \"num_cells\":         3,\n         \"area\":              \
                    43200.000000,\n         \"num_cells_by_type\": {\n            \"sg13g2_IOPadIn\": 1,\n            \
                    \"sg13g2_IOPadOut4mA\": 2\n         }\n      }\n}\n";
        let mapped = read_stat(stat).unwrap();
        assert_eq!(mapped.area, 43200.0);
        assert_eq!(
            mapped.cells,
            BTreeMap::from([("sg13g2_IOPadIn".to_string(), 1), ("sg13g2_IOPadOut4mA".to_string(), 2)])
        );

        assert!(read_stat(&stat.replace("\"design\"", "\"everything\"")).is_err());
        assert!(read_stat(&stat.replace("43200.000000", "lots")).is_err());
        assert!(read_stat(&stat.replace("\": 2\n", "\": two\n")).is_err());
        assert!(read_stat(&stat.replace("         \"area\":              43200.000000,\n", "")).is_err());
        let cut = &stat[..stat.find("\"sg13g2_IOPadOut4mA\"").unwrap()];
        assert!(read_stat(cut).is_err());
    }

    #[test]
    fn the_report_has_a_row_per_corner_and_fails_a_failed_corner() {
        let work = folder("report");
        let good = Library {
            corner: "fast_1p65V_3p6V_m40C".to_string(),
            liberty: Path::new(DESIGN).join("two_cells.lib"),
            cells: vec!["sg13g2_IOPadIn".to_string(), "sg13g2_IOPadOut4mA".to_string()],
        };
        let bad = Library {
            corner: "typ_1p2V_3p3V_25C".to_string(),
            liberty: Path::new(DESIGN).join("garbled_cell.lib"),
            cells: good.cells.clone(),
        };
        let report = work.join("mapping.md");
        run(std::slice::from_ref(&good), Path::new(DESIGN), &work, &report).unwrap();
        let text = std::fs::read_to_string(&report).unwrap();
        assert!(
            text.contains("| fast_1p65V_3p6V_m40C | sg13g2_IOPadIn, sg13g2_IOPadOut4mA | 28800 | PASS |"),
            "{text}"
        );

        let error = run(&[bad, good], Path::new(DESIGN), &work, &report).unwrap_err().to_string();
        assert!(error.contains("typ_1p2V_3p3V_25C") && !error.contains("fast_1p65V_3p6V_m40C:"), "{error}");
        let text = std::fs::read_to_string(&report).unwrap();
        assert!(text.contains("| typ_1p2V_3p3V_25C | sg13g2_IOPadIn, sg13g2_IOPadOut4mA |  | FAIL |"), "{text}");
        assert!(
            text.contains("| fast_1p65V_3p6V_m40C | sg13g2_IOPadIn, sg13g2_IOPadOut4mA | 28800 | PASS |"),
            "{text}"
        );
        std::fs::remove_dir_all(work).unwrap();
    }

    /// The signal ports of each pad in the kit's Verilog, with their directions.
    fn kit_ports() -> BTreeMap<String, Vec<(String, String)>> {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set");
        let path = Path::new(&root).join(crate::kit::KIT).join("libs.ref/sg13g2_io/verilog/sg13g2_io.v");
        let text = std::fs::read_to_string(path).unwrap();
        let mut modules = BTreeMap::new();
        let mut current: Option<(String, Vec<(String, String)>)> = None;
        for line in text.lines() {
            let words: Vec<&str> =
                line.split(|c: char| c.is_whitespace() || c == '(' || c == ';').filter(|w| !w.is_empty()).collect();
            match words.as_slice() {
                ["module", name, ..] => current = Some((name.to_string(), Vec::new())),
                [direction @ ("input" | "output" | "inout"), name] => {
                    let (_, ports) = current.as_mut().unwrap();
                    if !["iovdd", "iovss", "vdd", "vss"].contains(name) {
                        ports.push((name.to_string(), direction.to_string()));
                    }
                }
                ["endmodule"] => {
                    let (name, ports) = current.take().unwrap();
                    modules.insert(name, ports);
                }
                _ => {}
            }
        }
        modules
    }

    #[test]
    fn each_design_file_connects_the_kit_ports_of_its_cell() {
        let kit = kit_ports();
        for cell in LIBRARY {
            let text = std::fs::read_to_string(Path::new(DESIGN).join(format!("{cell}.v"))).unwrap();
            let declared: BTreeMap<&str, &str> = text
                .lines()
                .filter_map(|line| {
                    let (direction, name) = line.trim().strip_suffix(';')?.split_once(' ')?;
                    ["input", "output", "inout"].contains(&direction).then_some((name, direction))
                })
                .collect();
            let instance = text.lines().find(|line| line.starts_with(&format!("{cell} "))).unwrap();
            let connected: Vec<(String, String)> = instance
                .split(".")
                .skip(1)
                .map(|connection| {
                    let (pin, net) = connection.split_once('(').unwrap();
                    let net = net.split(')').next().unwrap();
                    (pin.to_string(), declared[net].to_string())
                })
                .collect();
            let mut expected = kit[cell].clone();
            expected.sort();
            let mut connected = connected;
            connected.sort();
            assert_eq!(connected, expected, "{cell}");
            assert_eq!(declared.len(), expected.len(), "{cell}");
        }
    }

    #[test]
    fn all_six_cells_map_with_the_kit_liberty_past_its_other_cells() {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set");
        let liberty =
            Path::new(&root).join(crate::kit::KIT).join("libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let work = folder("kit");
        let error = map(&liberty, &LIBRARY, Path::new(DESIGN), &work).unwrap_err();
        let error = format!("{error:#}");

        // The kit's file holds supply and other pads too, which the design leaves out.
        assert!(error.contains("holds no sg13g2_IOPadVdd, a cell of the Liberty file"), "{error}");
        assert!(!error.contains("yosys:"), "{error}");
        for cell in LIBRARY {
            assert!(!error.contains(&format!("holds no {cell},")), "{error}");
        }
        let stat = read_stat(&std::fs::read_to_string(work.join("stat.json")).unwrap()).unwrap();
        assert_eq!(stat.cells, LIBRARY.iter().map(|cell| (cell.to_string(), 1)).collect());
        std::fs::remove_dir_all(work).unwrap();
    }
}
