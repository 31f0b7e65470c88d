use std::path::{Path, PathBuf};
use std::process::Command;

use wholepad::char::cells::{self, CellSpec};
use wholepad::char::recipe;
use wholepad::kit::liberty::{LibertyTable, cell_names, read_tables};
use wholepad::views::verilog::{self, SpecifyPath, compare, model, specify_paths, write_models};

mod common;

/// A Liberty file that the build wrote, committed as the sample in reports/. The build
/// writes the models from typ_1p2V_3p3V_25C, but any written library serves the writer.
fn sample() -> PathBuf {
    root().join("reports/wholepad_sg13g2_io_fast_1p65V_3p6V_m40C.lib")
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn tables(liberty: &Path) -> Vec<LibertyTable> {
    let names = cell_names(liberty).unwrap();
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    read_tables(liberty, &names).unwrap()
}

fn own<'a>(tables: &'a [LibertyTable], cell: &str) -> Vec<&'a LibertyTable> {
    tables.iter().filter(|table| table.cell == cell).collect()
}

fn table<'a>(
    tables: &'a [LibertyTable],
    cell: &str,
    related: &str,
    pin: &str,
    timing: &str,
    kind: &str,
) -> &'a LibertyTable {
    tables
        .iter()
        .find(|table| {
            (
                table.cell.as_str(),
                table.related_pin.as_str(),
                table.pin.as_str(),
                table.timing_type.as_str(),
                table.kind.as_str(),
            ) == (cell, related, pin, timing, kind)
        })
        .unwrap_or_else(|| panic!("{cell} has no {timing} {kind} table from {related} to {pin}"))
}

fn cell(name: &str) -> &'static CellSpec {
    cells::characterised(name).unwrap()
}

fn written(name: &str) -> (PathBuf, Vec<PathBuf>) {
    let folder = common::folder(name);
    let models = write_models(&sample(), &folder.join("verilog")).unwrap();
    (folder, models)
}

/// The model text with one delay of the path from `input` to `output` replaced.
fn with_delay(text: &str, input: &str, output: &str, position: usize, value: f64) -> String {
    let paths = specify_paths(text).unwrap();
    let path = paths.iter().find(|path| (path.input.as_str(), path.output.as_str()) == (input, output)).unwrap();
    let mut delays: Vec<String> = path.delays.iter().map(f64::to_string).collect();
    assert_ne!(path.delays[position], value, "the replacement must differ");
    delays[position] = value.to_string();
    let condition = path.condition.as_ref().map(|condition| format!("if ({condition}) ")).unwrap_or_default();
    let line = format!("\t\t{condition}({input} => {output}) = ({});", delays.join(", "));
    let mut lines: Vec<&str> = text.lines().collect();
    lines[path.line - 1] = &line;
    lines.join("\n") + "\n"
}

fn error(result: anyhow::Result<usize>) -> String {
    format!("{:#}", result.expect_err("the model was accepted"))
}

#[test]
fn the_models_come_from_an_adopted_corner() {
    assert!(recipe::corners().contains(&verilog::CORNER));
}

#[test]
fn every_delay_is_its_table_entry() {
    let (_, models) = written("verilog-delays");
    let tables = tables(&sample());
    let mut names = cell_names(&sample()).unwrap();
    let mut files: Vec<String> =
        models.iter().map(|path| path.file_stem().unwrap().to_string_lossy().into_owned()).collect();
    names.sort();
    files.sort();
    assert_eq!(files, names);

    // Two delays for each combinational arc and six for each pair of three-state arcs
    let expected = [
        ("sg13g2_IOPadIn", 2),
        ("sg13g2_IOPadOut4mA", 2),
        ("sg13g2_IOPadOut16mA", 2),
        ("sg13g2_IOPadOut30mA", 2),
        ("sg13g2_IOPadTriOut16mA", 8),
        ("sg13g2_IOPadInOut30mA", 4),
    ];
    for (name, count) in expected {
        let text = std::fs::read_to_string(verilog::model_path(models[0].parent().unwrap(), name)).unwrap();
        assert_eq!(compare(cell(name), &text, &own(&tables, name)).unwrap(), count, "{name}");
    }

    // The same entries, looked up apart from the comparison
    let paths = |name: &str| {
        let text = std::fs::read_to_string(verilog::model_path(models[0].parent().unwrap(), name)).unwrap();
        specify_paths(&text).unwrap()
    };
    let delays = |paths: &[SpecifyPath]| -> Vec<(String, String, Option<String>, Vec<f64>)> {
        paths
            .iter()
            .map(|path| (path.input.clone(), path.output.clone(), path.condition.clone(), path.delays.clone()))
            .collect()
    };
    let first = |name: &str, related: &str, pin: &str, timing: &str, kind: &str| {
        table(&tables, name, related, pin, timing, kind).table.values[0][0]
    };
    let path = |input: &str, output: &str, condition: Option<&str>, delays: &[f64]| {
        (input.to_string(), output.to_string(), condition.map(str::to_string), delays.to_vec())
    };
    let combinational = |name: &str, related: &str, pin: &str| {
        [
            first(name, related, pin, "combinational", "cell_rise"),
            first(name, related, pin, "combinational", "cell_fall"),
        ]
    };

    // The three-state output: six delays from c2p_en, enable and disable of each edge
    let tri = "sg13g2_IOPadTriOut16mA";
    let (enable_rise, enable_fall) = (
        first(tri, "c2p_en", "pad", "three_state_enable", "cell_rise"),
        first(tri, "c2p_en", "pad", "three_state_enable", "cell_fall"),
    );
    assert_eq!(
        delays(&paths(tri)),
        [
            path("c2p", "pad", Some("c2p_en"), &combinational(tri, "c2p", "pad")),
            path(
                "c2p_en",
                "pad",
                None,
                &[
                    enable_rise,
                    enable_fall,
                    first(tri, "c2p_en", "pad", "three_state_disable", "cell_rise"),
                    enable_rise,
                    first(tri, "c2p_en", "pad", "three_state_disable", "cell_fall"),
                    enable_fall
                ]
            ),
        ]
    );

    // The bidirectional pad, which has no c2p_en path
    let inout = "sg13g2_IOPadInOut30mA";
    assert_eq!(
        delays(&paths(inout)),
        [
            path("c2p", "pad", Some("c2p_en"), &combinational(inout, "c2p", "pad")),
            path("pad", "p2c", None, &combinational(inout, "pad", "p2c")),
        ]
    );
}

#[test]
fn a_delay_from_another_grid_point_fails() {
    let tables = tables(&sample());
    let last = |table: &LibertyTable| {
        (table.table.values[0][table.table.columns() - 1], table.table.values[table.table.rows() - 1][0])
    };

    for (name, input, output, position, timing, kind, by_load) in [
        ("sg13g2_IOPadOut4mA", "c2p", "pad", 0, "combinational", "cell_rise", true),
        ("sg13g2_IOPadOut4mA", "c2p", "pad", 1, "combinational", "cell_fall", false),
        ("sg13g2_IOPadTriOut16mA", "c2p_en", "pad", 3, "three_state_enable", "cell_rise", true),
        ("sg13g2_IOPadTriOut16mA", "c2p_en", "pad", 5, "three_state_enable", "cell_fall", false),
        ("sg13g2_IOPadTriOut16mA", "c2p_en", "pad", 2, "three_state_disable", "cell_rise", false),
        ("sg13g2_IOPadInOut30mA", "pad", "p2c", 1, "combinational", "cell_fall", true),
    ] {
        let own = own(&tables, name);
        let good = model(cell(name), &own, &sample()).unwrap();
        let (at_last_load, at_last_transition) = last(table(&tables, name, input, output, timing, kind));
        let value = if by_load { at_last_load } else { at_last_transition };
        let message = error(compare(cell(name), &with_delay(&good, input, output, position, value), &own));
        assert!(message.contains(&format!("for {timing} {kind}, but the table holds")), "{name}: {message}");
    }

    // The two disable delays in each other's place
    let name = "sg13g2_IOPadTriOut16mA";
    let own = own(&tables, name);
    let good = model(cell(name), &own, &sample()).unwrap();
    let rise = table(&tables, name, "c2p_en", "pad", "three_state_disable", "cell_rise").table.values[0][0];
    let fall = table(&tables, name, "c2p_en", "pad", "three_state_disable", "cell_fall").table.values[0][0];
    let swapped = with_delay(&with_delay(&good, "c2p_en", "pad", 2, fall), "c2p_en", "pad", 4, rise);
    assert!(error(compare(cell(name), &swapped, &own)).contains("three_state_disable cell_rise"));
}

#[test]
fn a_path_too_many_or_too_few_fails() {
    let tables = tables(&sample());
    let name = "sg13g2_IOPadTriOut16mA";
    let own = own(&tables, name);
    let good = model(cell(name), &own, &sample()).unwrap();
    let enable = good.lines().find(|line| line.contains("(c2p_en => pad)")).unwrap();

    let without = good.replace(&format!("{enable}\n"), "");
    assert!(error(compare(cell(name), &without, &own)).contains("0 paths from c2p_en to pad, not one"));

    let twice = good.replace(enable, &format!("{enable}\n{enable}"));
    assert!(error(compare(cell(name), &twice, &own)).contains("2 paths from c2p_en to pad, not one"));

    let extra = good.replace(enable, &format!("{enable}\n\t\t(c2p => c2p_en) = (1, 1);"));
    assert!(error(compare(cell(name), &extra, &own)).contains("no combinational cell_rise table from c2p to c2p_en"));

    let four = good.replace("(c2p => pad) = (", "(c2p => pad) = (1, 2, ");
    assert!(error(compare(cell(name), &four, &own)).contains("(c2p => pad) has 4 delays, not 2 or 6"));

    let garbled = good.replace("(c2p => pad) = (", "(c2p => pad) = ((");
    assert!(error(compare(cell(name), &garbled, &own)).contains("cannot read"));
}

#[test]
fn a_missing_or_garbled_liberty_fails_the_writer() {
    let folder = common::folder("verilog-inputs");
    let models = folder.join("verilog");

    let absent = root().join("tests/cases/liberty/absent.lib");
    let message = format!("{:#}", write_models(&absent, &models).unwrap_err());
    assert!(message.contains("cannot read") && message.contains("absent.lib"), "{message}");

    let garbled = root().join("tests/cases/liberty/garbled.lib");
    assert!(format!("{:#}", write_models(&garbled, &models).unwrap_err()).contains("liberty-db cannot read"));

    // A cell that we do not characterise
    let other = root().join("tests/cases/liberty/load_first.lib");
    assert!(format!("{:#}", write_models(&other, &models).unwrap_err()).contains("buffer is not a characterised cell"));

    // The sample without its first three_state_disable group
    let text = std::fs::read_to_string(sample()).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let disable = lines.iter().position(|line| line.trim() == "timing_type : three_state_disable;").unwrap();
    let start = (0..disable).rev().find(|&i| lines[i] == "      timing () {").unwrap();
    let end = disable + lines[disable..].iter().position(|line| *line == "      }").unwrap();
    let cut: Vec<&str> = lines[..start].iter().chain(&lines[end + 1..]).copied().collect();
    let without = folder.join("without_disable.lib");
    std::fs::write(&without, cut.join("\n") + "\n").unwrap();
    let message = format!("{:#}", write_models(&without, &models).unwrap_err());
    assert!(
        message.contains("sg13g2_IOPadTriOut16mA")
            && message.contains("no three_state_disable cell_rise table from c2p_en to pad"),
        "{message}"
    );

    // A timing group that the cell does not have
    let renamed = folder.join("renamed.lib");
    std::fs::write(&renamed, text.replacen("timing_type : three_state_disable;", "timing_type : combinational;", 1))
        .unwrap();
    let message = format!("{:#}", write_models(&renamed, &models).unwrap_err());
    assert!(
        message.contains("combinational arc from c2p_en to pad is not an arc of sg13g2_IOPadTriOut16mA"),
        "{message}"
    );
}

/// The module line and the direction lines of each module in a Verilog file.
fn declarations(text: &str) -> Vec<(String, Vec<String>)> {
    let mut modules: Vec<(String, Vec<String>)> = Vec::new();
    for line in text.lines().map(str::trim) {
        if line.starts_with("module ") {
            modules.push((line.to_string(), Vec::new()));
        } else if ["input ", "output ", "inout "].iter().any(|word| line.starts_with(word)) {
            modules.last_mut().expect("a direction inside a module").1.push(line.to_string());
        }
    }
    modules
}

#[test]
fn ports_are_the_kits() {
    let (_, models) = written("verilog-ports");
    let kit = common::kit();
    let kit_verilog = kit.pdk_root.join(wholepad::kit::KIT).join("libs.ref/sg13g2_io/verilog/sg13g2_io.v");
    let theirs = declarations(&std::fs::read_to_string(kit_verilog).unwrap());
    for path in &models {
        let ours = declarations(&std::fs::read_to_string(path).unwrap());
        let [(module, directions)] = &ours[..] else { panic!("{} holds {} modules", path.display(), ours.len()) };
        let kit = theirs.iter().find(|(line, _)| line == module).unwrap_or_else(|| panic!("the kit has no {module}"));
        assert_eq!(directions, &kit.1, "{}", path.display());
    }
}

fn run(command: &mut Command) -> String {
    let output = command.output().unwrap_or_else(|error| panic!("cannot start {command:?}: {error}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{command:?} failed:\n{text}");
    text
}

#[test]
fn icarus_compiles_every_model() {
    let (folder, models) = written("verilog-icarus");
    let text =
        run(Command::new("iverilog").args(["-gspecify", "-Wall", "-o"]).arg(folder.join("models.vvp")).args(&models));
    assert!(!text.to_lowercase().contains("warning"), "Icarus warned:\n{text}");
    let (kinds, conditions) = models.iter().fold((0, 0), |(kinds, conditions), path| {
        let text = std::fs::read_to_string(path).unwrap();
        (
            kinds + text.contains("bufif1 (pad, c2p, c2p_en);") as usize,
            conditions + text.contains("if (c2p_en) (c2p => pad)") as usize,
        )
    });
    assert_eq!((kinds, conditions), (2, 2));
}

#[derive(Clone, Debug, PartialEq)]
struct Event {
    time_ps: f64,
    signal: String,
    value: char,
}

/// The lines `event TIME SIGNAL VALUE` that a bench prints, with TIME in ps.
fn events(text: &str) -> Result<Vec<Event>, String> {
    let mut events = Vec::new();
    for line in text.lines().filter(|line| line.starts_with("event ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, time, signal, value] = words[..] else { return Err(format!("cannot read {line:?}")) };
        let time_ps = time.parse().map_err(|_| format!("cannot read the time of {line:?}"))?;
        let value = match value {
            "0" | "1" | "x" | "z" => value.chars().next().unwrap(),
            _ => return Err(format!("cannot read the value of {line:?}")),
        };
        events.push(Event { time_ps, signal: signal.to_string(), value });
    }
    if events.is_empty() {
        return Err("the bench printed no event".to_string());
    }
    Ok(events)
}

/// The six delays of the path from `input` to `output` in ns, in Verilog's order t01,
/// t10, t0z, tz1, t1z, tz0, taken from the tables. Verilog gives a path of two delays
/// its rise for t0z and tz1 and its fall for t1z and tz0.
fn six(tables: &[LibertyTable], cell: &str, input: &str, output: &str) -> Option<[f64; 6]> {
    let first = |timing: &str, kind: &str| {
        tables
            .iter()
            .find(|table| {
                (
                    table.cell.as_str(),
                    table.related_pin.as_str(),
                    table.pin.as_str(),
                    table.timing_type.as_str(),
                    table.kind.as_str(),
                ) == (cell, input, output, timing, kind)
            })
            .map(|table| table.table.values[0][0])
    };
    if let (Some(rise), Some(fall)) = (first("combinational", "cell_rise"), first("combinational", "cell_fall")) {
        return Some([rise, fall, rise, rise, fall, fall]);
    }
    let enable = (first("three_state_enable", "cell_rise")?, first("three_state_enable", "cell_fall")?);
    let disable = (first("three_state_disable", "cell_rise")?, first("three_state_disable", "cell_fall")?);
    Some([enable.0, enable.1, disable.0, enable.0, disable.1, enable.1])
}

fn slot(from: char, to: char) -> Option<usize> {
    ["01", "10", "0z", "z1", "1z", "z0"].iter().position(|pair| *pair == format!("{from}{to}"))
}

/// A timed change: the input, the output and the output's levels before and after.
type Change = (String, String, char, char);

/// Times each change of an output against the latest change of the pins it has a path
/// from, within 1 ps of the table entry. A change that a pin of the bench alone causes
/// must come at once. Outputs leave x only before the first stimulus and never return to it.
fn judge(events: &[Event], tables: &[LibertyTable], cell: &str, outputs: &[&str]) -> Result<Vec<Change>, String> {
    let related = |signal: &str| tables.iter().any(|table| table.cell == cell && table.related_pin == signal);
    let first_stimulus = events
        .iter()
        .filter(|event| !outputs.contains(&event.signal.as_str()) && event.time_ps > 0.0)
        .map(|event| event.time_ps)
        .next()
        .ok_or("the bench changed no input")?;

    let mut level: Vec<(String, char)> = Vec::new();
    let mut last: Vec<(String, f64)> = Vec::new();
    let mut timed = Vec::new();
    for event in events {
        let signal = event.signal.as_str();
        let before = level.iter().find(|(name, _)| name == signal).map(|(_, value)| *value).unwrap_or('x');
        if outputs.contains(&signal) {
            let shown = format!("{signal} {before} to {} at {} ps", event.value, event.time_ps);
            if event.value == 'x' {
                return Err(format!("{shown}: the output is unknown"));
            }
            if before == 'x' && event.time_ps >= first_stimulus {
                return Err(format!("{shown}: the output was unknown after the first stimulus"));
            }
            if before != 'x' {
                // The latest change among the pins with a path to the output and the bench's own pins; a path wins a tie.
                let cause = last
                    .iter()
                    .filter(|(name, _)| {
                        six(tables, cell, name, signal).is_some()
                            || !(related(name) || outputs.contains(&name.as_str()))
                    })
                    .max_by(|a, b| {
                        a.1.total_cmp(&b.1).then(
                            six(tables, cell, &a.0, signal).is_some().cmp(&six(tables, cell, &b.0, signal).is_some()),
                        )
                    })
                    .ok_or(format!("{shown}: no pin changed before it"))?;
                let elapsed = event.time_ps - cause.1;
                let expected = match six(tables, cell, &cause.0, signal) {
                    Some(delays) => {
                        1000.0 * delays[slot(before, event.value).ok_or(format!("{shown}: not a change"))?]
                    }
                    None => 0.0,
                };
                // A millionth of a ps takes up the rounding of the sums.
                if (elapsed - expected).abs() > 1.0 + 1e-6 {
                    return Err(format!("{shown}: {elapsed} ps after {} changed, not {expected} ps", cause.0));
                }
                if six(tables, cell, &cause.0, signal).is_some() {
                    timed.push((cause.0.clone(), signal.to_string(), before, event.value));
                }
            }
        }
        level.retain(|(name, _)| name != signal);
        level.push((signal.to_string(), event.value));
        last.retain(|(name, _)| name != signal);
        last.push((signal.to_string(), event.time_ps));
    }
    Ok(timed)
}

fn change(input: &str, output: &str, from: char, to: char) -> Change {
    (input.to_string(), output.to_string(), from, to)
}

fn out4ma_events(delay_ps: f64) -> Vec<Event> {
    let event = |time_ps: f64, signal: &str, value: char| Event { time_ps, signal: signal.to_string(), value };
    vec![
        event(0.0, "c2p", '0'),
        event(0.0, "pad", '0'),
        event(50000.0, "c2p", '1'),
        event(50000.0 + delay_ps, "pad", '1'),
    ]
}

#[test]
fn the_judge_holds_to_a_picosecond() {
    let tables = tables(&sample());
    let cell = "sg13g2_IOPadOut4mA";
    let rise = 1000.0 * table(&tables, cell, "c2p", "pad", "combinational", "cell_rise").table.values[0][0];
    for off in [-1.0, 1.0] {
        assert_eq!(
            judge(&out4ma_events(rise + off), &tables, cell, &["pad"]).unwrap(),
            [change("c2p", "pad", '0', '1')]
        );
    }
    for off in [-1.5, 1.5] {
        let message = judge(&out4ma_events(rise + off), &tables, cell, &["pad"]).unwrap_err();
        assert!(message.contains("ps after c2p changed"), "{message}");
    }

    let mut unknown = out4ma_events(rise);
    unknown.last_mut().unwrap().value = 'x';
    assert!(judge(&unknown, &tables, cell, &["pad"]).unwrap_err().contains("the output is unknown"));
    let mut late = out4ma_events(rise);
    late.remove(1);
    assert!(judge(&late, &tables, cell, &["pad"]).unwrap_err().contains("unknown after the first stimulus"));

    assert_eq!(events("event 50000 c2p 1\nother\n").unwrap(), out4ma_events(0.0)[2..3]);
    for garbled in ["event 50000 c2p\n", "event 5e4ps c2p 1\n", "event 50000 c2p 2\n", "no events\n"] {
        assert!(events(garbled).is_err(), "{garbled:?}");
    }
}

/// Runs a bench of tests/cases/verilog with one written model and judges its changes.
fn bench(bench: &str, cell: &str, outputs: &[&str], required: &[Change]) {
    let (folder, _) = written(&format!("verilog-bench-{cell}"));
    let model = verilog::model_path(&folder.join("verilog"), cell);
    let source = root().join("tests/cases/verilog").join(bench);
    let compiled = folder.join("bench.vvp");
    run(Command::new("iverilog")
        .args(["-gspecify", &format!("-DCELL={cell}"), "-o"])
        .arg(&compiled)
        .arg(&source)
        .arg(&model));
    let text = run(Command::new("vvp").arg("-n").arg(&compiled));

    let tables = tables(&sample());
    let events = events(&text).unwrap_or_else(|message| panic!("{message}\n{text}"));
    let timed = judge(&events, &tables, cell, outputs).unwrap_or_else(|message| panic!("{message}\n{text}"));
    for expected in required {
        assert!(timed.contains(expected), "{cell}: no {expected:?} in {timed:?}\n{text}");
    }
}

#[test]
fn receiver_follows_the_pad() {
    bench("receiver.v", "sg13g2_IOPadIn", &["p2c"], &[change("pad", "p2c", '0', '1'), change("pad", "p2c", '1', '0')]);
}

#[test]
fn outputs_follow_c2p() {
    for cell in ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA"] {
        bench("output.v", cell, &["pad"], &[change("c2p", "pad", '0', '1'), change("c2p", "pad", '1', '0')]);
    }
}

fn three_state_changes() -> Vec<Change> {
    vec![
        change("c2p_en", "pad", 'z', '0'),
        change("c2p", "pad", '0', '1'),
        change("c2p_en", "pad", '1', 'z'),
        change("c2p_en", "pad", 'z', '1'),
        change("c2p", "pad", '1', '0'),
        change("c2p_en", "pad", '0', 'z'),
    ]
}

#[test]
fn three_state_output_is_released_and_driven() {
    bench("three_state.v", "sg13g2_IOPadTriOut16mA", &["pad"], &three_state_changes());
}

#[test]
fn bidirectional_pad_is_released_driven_and_read() {
    // The model has no c2p_en path, so the pad follows c2p_en at once.
    let required = [
        change("c2p", "pad", '0', '1'),
        change("c2p", "pad", '1', '0'),
        change("pad", "p2c", '0', '1'),
        change("pad", "p2c", '1', '0'),
    ];
    bench("bidirectional.v", "sg13g2_IOPadInOut30mA", &["pad", "p2c"], &required);
}
