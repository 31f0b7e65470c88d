use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::views::sdf::{self, Arc, Instance, OutputEdge};
use crate::views::verilog;

/// The testbench of the test design, beside it in sdf::CASES.
pub const TESTBENCH: &str = "testbench.v";

/// Each output edge may lie this far from the delay it is compared with.
pub const BOUND_PS: f64 = 1.0;

/// The folder below the build folder that holds the compiled testbench.
pub const FOLDER: &str = "icarus";

/// The name of the run without SDF in the report and in messages.
pub const SPECIFY: &str = "without SDF";

/// One line that the testbench prints: a change of a design net, or of the value that the
/// testbench drives onto a pad from outside.
#[derive(Clone, Debug, PartialEq)]
pub struct Event {
    pub time_fs: u64,
    pub net: String,
    pub value: char,
    pub drive: bool,
}

/// Reads what the testbench prints: `event TIME NET VALUE`, `drive TIME NET VALUE` and a
/// last line `end TIME`, each TIME in fs. Any other line, including a message of
/// $sdf_annotate, fails, and so does a run that printed no end.
pub fn parse(output: &str) -> Result<Vec<Event>> {
    let mut events: Vec<Event> = Vec::new();
    let mut end = None;
    for (number, line) in output.lines().enumerate() {
        let shown = || format!("line {}: unparsed line {line:?}", number + 1);
        ensure!(end.is_none(), "{} after the end", shown());
        let words: Vec<&str> = line.split_whitespace().collect();
        let time = |text: &str| text.parse::<u64>().map_err(|_| anyhow!("{}", shown()));
        match words[..] {
            [kind @ ("event" | "drive"), time_text, net, value] => {
                let value = match value {
                    "0" | "1" | "x" | "z" => value.chars().next().unwrap(),
                    _ => bail!("{}", shown()),
                };
                let ok = net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
                ensure!(ok, "{}", shown());
                let time_fs = time(time_text)?;
                if let Some(last) = events.last() {
                    ensure!(time_fs >= last.time_fs, "line {}: time runs backwards", number + 1);
                }
                events.push(Event { time_fs, net: net.to_string(), value, drive: kind == "drive" });
            }
            ["end", time_text] => end = Some(time(time_text)?),
            _ => bail!("{}", shown()),
        }
    }
    ensure!(end.is_some(), "the testbench printed no end line, so the run did not finish");
    ensure!(!events.is_empty(), "the testbench printed no event");
    Ok(events)
}

/// One arc of the design between its nets, with its delays in ns in SDF and Verilog
/// order: rise and fall, or 01 10 0z z1 1z z0.
#[derive(Clone, Debug, PartialEq)]
pub struct NetArc {
    pub label: String,
    pub input: String,
    pub output: String,
    pub delays: Vec<f64>,
}

impl NetArc {
    /// The delay that Verilog takes for the edge. A path of two delays gives its rise to
    /// 0z and z1 and its fall to 1z and z0.
    pub fn delay(&self, edge: OutputEdge) -> Option<f64> {
        match self.delays.len() {
            2 => Some(if edge.rises() { self.delays[0] } else { self.delays[1] }),
            6 => sdf::SIX.iter().position(|other| *other == edge).map(|position| self.delays[position]),
            _ => None,
        }
    }
}

/// Puts each arc of the design between its nets, with the delays that `delays` gives it.
pub fn net_arcs(instances: &[Instance], delays: impl Fn(&Arc) -> Result<Vec<f64>>) -> Result<Vec<NetArc>> {
    let mut arcs = Vec::new();
    for arc in sdf::arcs(instances)? {
        let instance = instances.iter().find(|instance| instance.name == arc.instance).unwrap();
        let values = delays(&arc)?;
        ensure!(
            values.len() == arc.edges().len(),
            "{} has {} delays, not {}",
            arc.label(),
            values.len(),
            arc.edges().len()
        );
        arcs.push(NetArc {
            label: arc.label(),
            input: instance.net(&arc.input)?.to_string(),
            output: instance.net(&arc.output)?.to_string(),
            delays: values,
        });
    }
    Ok(arcs)
}

/// The SDF values of an arc, read back from our file.
pub fn sdf_delays(written: &[sdf::Read], arc: &Arc) -> Result<Vec<f64>> {
    let found: Vec<&sdf::Read> = written
        .iter()
        .filter(|read| read.instance == arc.instance && read.input == arc.input && read.output == arc.output)
        .collect();
    let [read] = found[..] else { bail!("the SDF has {} IOPATHs for {}, not one", found.len(), arc.label()) };
    ensure!(read.cell == arc.cell, "the SDF gives {} as a {}, not a {}", arc.instance, read.cell, arc.cell);
    Ok(read.values.clone())
}

/// The specify delays of an arc, read from the models in `models`.
pub fn specify_delays(models: &Path, arc: &Arc) -> Result<Vec<f64>> {
    let path = verilog::model_path(models, &arc.cell);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let paths = verilog::specify_paths(&text).with_context(|| format!("{}", path.display()))?;
    let found: Vec<&verilog::SpecifyPath> =
        paths.iter().filter(|path| path.input == arc.input && path.output == arc.output).collect();
    let [found] = found[..] else {
        bail!("{} has {} paths from {} to {}, not one", path.display(), found.len(), arc.input, arc.output)
    };
    Ok(found.delays.clone())
}

fn edge(before: char, after: char) -> Option<OutputEdge> {
    match (before, after) {
        ('0', '1') => Some(OutputEdge::Rise),
        ('1', '0') => Some(OutputEdge::Fall),
        ('0', 'z') => Some(OutputEdge::ZeroToZ),
        ('z', '1') => Some(OutputEdge::ZToOne),
        ('1', 'z') => Some(OutputEdge::OneToZ),
        ('z', '0') => Some(OutputEdge::ZToZero),
        _ => None,
    }
}

/// The mark of an edge in the report and in messages.
pub fn mark(edge: OutputEdge) -> &'static str {
    match edge {
        OutputEdge::Rise => "01",
        OutputEdge::Fall => "10",
        OutputEdge::ZeroToZ => "0z",
        OutputEdge::ZToOne => "z1",
        OutputEdge::OneToZ => "1z",
        OutputEdge::ZToZero => "z0",
    }
}

/// One output edge timed from its input edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Timed {
    pub arc: String,
    pub edge: OutputEdge,
    pub input_fs: u64,
    pub output_fs: u64,
    /// In ns.
    pub expected: f64,
}

impl Timed {
    /// How late the output edge comes, in ps; early is negative.
    pub fn difference_ps(&self) -> f64 {
        (self.output_fs as f64 - self.input_fs as f64) / 1000.0 - 1000.0 * self.expected
    }

    pub fn label(&self) -> String {
        format!("{} {}", self.arc, mark(self.edge))
    }
}

/// Times every output edge after the first stimulus from the latest change of an input
/// with an arc to it, or of the testbench's drive on the net. A net that follows its
/// drive must do so at once. An output that turns unknown, a change with two causes at the
/// same time, and an arc edge that never comes, fail.
pub fn judge(events: &[Event], arcs: &[NetArc]) -> Result<Vec<Timed>> {
    let driven = |net: &str| events.iter().any(|event| event.drive && event.net == net);
    for event in events {
        let known = arcs.iter().any(|arc| arc.input == event.net || arc.output == event.net);
        ensure!(known, "the testbench prints {}, which no arc of the design uses", event.net);
    }
    let caused = |net: &str| driven(net) || arcs.iter().any(|arc| arc.output == net);
    let first_stimulus = events
        .iter()
        .find(|event| event.time_fs > 0 && (event.drive || !caused(&event.net)))
        .map(|event| event.time_fs)
        .ok_or_else(|| anyhow!("the testbench changed no input"))?;

    // A drive and the pad that follows it print in either order within a time step, and so
    // do an input and an output that follows it at once, so we take the causes first.
    let class = |event: &Event| {
        if event.drive {
            0
        } else if caused(&event.net) {
            2
        } else {
            1
        }
    };
    let mut ordered: Vec<&Event> = events.iter().collect();
    ordered.sort_by_key(|event| (event.time_fs, class(event)));

    let mut level: BTreeMap<(bool, &str), char> = BTreeMap::new();
    let mut changed: BTreeMap<(bool, &str), u64> = BTreeMap::new();
    let mut timed = Vec::new();
    for event in ordered {
        let key = (event.drive, event.net.as_str());
        let before = level.get(&key).copied().unwrap_or('x');
        let shown = || format!("{} {before} to {} at {} fs", event.net, event.value, event.time_fs);
        ensure!(before != event.value, "{}: not a change", shown());
        level.insert(key, event.value);
        changed.insert(key, event.time_fs);
        if event.drive || !caused(&event.net) {
            continue;
        }
        if before == 'x' && event.time_fs < first_stimulus {
            continue;
        }
        ensure!(event.value != 'x', "{}: the output is unknown", shown());
        ensure!(before != 'x', "{}: the output was unknown after the first stimulus", shown());

        // The latest cause
        let mut causes: Vec<(u64, Option<&NetArc>)> = Vec::new();
        if let Some(&time) = changed.get(&(true, event.net.as_str())) {
            causes.push((time, None));
        }
        for arc in arcs.iter().filter(|arc| arc.output == event.net) {
            if let Some(&time) = changed.get(&(false, arc.input.as_str())) {
                causes.push((time, Some(arc)));
            }
        }
        let latest = causes
            .iter()
            .map(|(time, _)| *time)
            .max()
            .ok_or_else(|| anyhow!("{}: nothing changed before it", shown()))?;
        let at_latest: Vec<&(u64, Option<&NetArc>)> = causes.iter().filter(|(time, _)| *time == latest).collect();
        let [(input_fs, cause)] = at_latest[..] else {
            bail!("{}: {} of its causes changed at {latest} fs", shown(), at_latest.len())
        };
        match cause {
            None => {
                ensure!(*input_fs == event.time_fs, "{}: the net follows its drive from {input_fs} fs late", shown())
            }
            Some(arc) => {
                let edge = edge(before, event.value).ok_or_else(|| anyhow!("{}: not an edge", shown()))?;
                let expected = arc.delay(edge).ok_or_else(|| anyhow!("{}: {} has no delay", shown(), arc.label))?;
                timed.push(Timed {
                    arc: arc.label.clone(),
                    edge,
                    input_fs: *input_fs,
                    output_fs: event.time_fs,
                    expected,
                });
            }
        }
    }

    // Every edge of every arc
    for arc in arcs {
        let edges = sdf::timed_edges(arc.delays.len()).ok_or_else(|| anyhow!("{} has no edges", arc.label))?;
        for &edge in edges {
            let seen = timed.iter().any(|timed| timed.arc == arc.label && timed.edge == edge);
            ensure!(seen, "no {} edge of {} came", mark(edge), arc.label);
        }
    }
    Ok(timed)
}

/// The timed edge furthest from its delay. A NaN counts as the furthest.
pub fn worst(timed: &[Timed]) -> Result<&Timed> {
    super::largest(timed, |timed| timed.difference_ps().abs()).context("no edge was timed")
}

/// Fails on the worst edge when it misses the bound, and returns it otherwise.
pub fn gate(timed: &[Timed]) -> Result<&Timed> {
    let worst = worst(timed)?;
    if !(worst.difference_ps().abs() <= BOUND_PS) {
        bail!(
            "{} comes {:.3} ps after its input edge at {} fs, {:+.3} ps from {} ns, past {BOUND_PS} ps",
            worst.label(),
            (worst.output_fs as f64 - worst.input_fs as f64) / 1000.0,
            worst.input_fs,
            worst.difference_ps(),
            worst.expected
        );
    }
    Ok(worst)
}

/// Each net's values in order, which every run of the same testbench must share.
pub fn changes(events: &[Event]) -> BTreeMap<String, Vec<char>> {
    let mut changes: BTreeMap<String, Vec<char>> = BTreeMap::new();
    for event in events.iter().filter(|event| !event.drive) {
        changes.entry(event.net.clone()).or_default().push(event.value);
    }
    changes
}

/// Runs a tool and returns its stdout. Anything on stderr or a failed exit fails.
fn tool(command: &mut Command) -> Result<String> {
    let program = command.get_program().to_string_lossy().into_owned();
    let output = command.output().with_context(|| format!("cannot start {program}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr);
    if let Some(line) = stderr.lines().find(|line| !line.trim().is_empty()) {
        bail!("{program} reported {:?}", line.trim());
    }
    ensure!(output.status.success(), "{program} exited with {}", output.status);
    Ok(stdout)
}

/// One vvp run and what came of it.
#[derive(Debug)]
pub struct Run {
    pub name: String,
    pub delays_from: String,
    pub result: Result<Vec<Timed>>,
}

/// Compiles the testbench with the design and the models in build/verilog, runs it
/// without SDF and with each corner's SDF from build/sdf, and judges every run. A run
/// that prints other net changes than the run without SDF fails.
pub fn runs(root: &Path, build: &Path, corners: &[&str]) -> Result<Vec<Run>> {
    ensure!(!corners.is_empty(), "no corner to run");
    let (instances, _) = sdf::read_cases(root)?;
    let cases = root.join(sdf::CASES);
    let models = build.join("verilog");
    let folder = build.join(FOLDER);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot clear {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;

    // Compile
    let mut cells: Vec<&str> = instances.iter().map(|instance| instance.cell.as_str()).collect();
    cells.sort();
    cells.dedup();
    let compiled = folder.join("testbench.vvp");
    let mut compile = Command::new("iverilog");
    compile.arg("-gspecify").arg("-o").arg(&compiled).arg(cases.join(TESTBENCH)).arg(cases.join(sdf::NETLIST));
    for cell in cells {
        let model = verilog::model_path(&models, cell);
        ensure!(model.is_file(), "{} is missing; run the build first", model.display());
        compile.arg(model);
    }
    let printed = tool(&mut compile)?;
    ensure!(printed.trim().is_empty(), "iverilog printed {:?}", printed.lines().next().unwrap_or_default());

    let simulate = |plusarg: Option<String>| -> Result<Vec<Event>> {
        let mut command = Command::new("vvp");
        command.arg("-n").arg(&compiled);
        if let Some(plusarg) = plusarg {
            command.arg(plusarg);
        }
        parse(&tool(&mut command)?)
    };

    // Without SDF
    let specify = simulate(None).context("vvp without SDF");
    let reference = specify.as_ref().ok().map(|events| changes(events));
    let mut runs = vec![Run {
        name: SPECIFY.to_string(),
        delays_from: format!("specify blocks in {}", models.display()),
        result: specify.and_then(|events| {
            let arcs = net_arcs(&instances, |arc| specify_delays(&models, arc))?;
            judge(&events, &arcs)
        }),
    }];

    // Each corner's SDF
    for corner in corners {
        let file = sdf::sdf_path(build, corner);
        let result = (|| {
            ensure!(file.is_file(), "{} is missing", file.display());
            let text = std::fs::read_to_string(&file).with_context(|| format!("cannot read {}", file.display()))?;
            let written = sdf::parse(&text).with_context(|| format!("{}", file.display()))?;
            let events = simulate(Some(format!("+sdf={}", file.display())))
                .with_context(|| format!("vvp with {}", file.display()))?;
            if let Some(reference) = &reference {
                for (net, values) in changes(&events) {
                    let same = reference.get(&net) == Some(&values);
                    ensure!(same, "{net} changes otherwise than in the run without SDF");
                }
                ensure!(changes(&events).len() == reference.len(), "a net that changes without SDF does not");
            }
            let arcs = net_arcs(&instances, |arc| sdf_delays(&written, arc))?;
            judge(&events, &arcs)
        })();
        runs.push(Run { name: corner.to_string(), delays_from: file.display().to_string(), result });
    }
    Ok(runs)
}

/// Runs the testbench at every corner, writes the report and fails on a missed bound or a
/// run that could not be judged.
pub fn run(root: &Path, build: &Path, corners: &[&str], report_path: &Path) -> Result<()> {
    let runs = match runs(root, build, corners) {
        Ok(runs) => runs,
        Err(error) => vec![Run {
            name: "all".to_string(),
            delays_from: "none".to_string(),
            result: Err(error.context("Icarus could not run the testbench")),
        }],
    };
    report(&runs, build, report_path)
}

/// The report is written before a miss fails the check.
pub fn report(runs: &[Run], build: &Path, path: &Path) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Icarus timing\n")?;
    writeln!(
        text,
        "This report is generated by `cargo run --release -- check` (src/check/icarus.rs). Do not edit it by hand.\n"
    )?;
    writeln!(
        text,
        "We compile the testbench {cases}/{TESTBENCH} with the test design {cases}/{netlist} and the models in \
         {build}/verilog with `iverilog -gspecify -o {build}/{FOLDER}/testbench.vvp`, and run it with \
         `vvp -n {build}/{FOLDER}/testbench.vvp` once without SDF and once for each corner with \
         `+sdf={build}/sdf/CORNER.sdf`, the file as the build writes it, which the testbench hands to \
         $sdf_annotate. Each output edge is timed from the latest change of an input with an arc to it. \
         Without SDF it is compared with the model's specify delay, and with SDF with the value of our SDF \
         for the arc and edge. The bound is {BOUND_PS} ps.\n",
        cases = sdf::CASES,
        netlist = sdf::NETLIST,
        build = build.display(),
    )?;
    writeln!(text, "Icarus rounds every delay to the models' precision of 1 ps.\n")?;
    writeln!(text, "| run | delays from | edges timed | worst difference (ps) | edge |\n|---|---|---|---|---|")?;
    let mut missed = Vec::new();
    for run in runs {
        match &run.result {
            Ok(timed) => {
                let Ok(worst) = worst(timed) else {
                    writeln!(text, "| {} | {} | none | not judged | |", run.name, run.delays_from)?;
                    missed.push(format!("{}: no edge was timed", run.name));
                    continue;
                };
                writeln!(
                    text,
                    "| {} | {} | {} | {:+.3} | {} |",
                    run.name,
                    run.delays_from,
                    timed.len(),
                    worst.difference_ps(),
                    worst.label()
                )?;
                if let Err(error) = gate(timed) {
                    missed.push(format!("{}: {error:#}", run.name));
                }
            }
            Err(error) => {
                writeln!(text, "| {} | {} | none | not judged | |", run.name, run.delays_from)?;
                missed.push(format!("{}: {error:#}", run.name));
            }
        }
    }
    if missed.is_empty() {
        writeln!(text, "\nEvery run holds the bound.")?;
    } else {
        writeln!(text, "\n## Misses\n")?;
        writeln!(text, "Each of these fails the check.\n")?;
        writeln!(text, "| run and reason |\n|---|")?;
        for miss in &missed {
            writeln!(text, "| {} |", miss.replace('|', "\\|").replace('\n', " "))?;
        }
    }
    super::write_report(path, &text, "Icarus timing", &missed)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// out4ma c2p to pad at 1.5 ns and 1.25 ns, and in pad to p2c at 0.1 ns and 0.4 ns,
    /// with in_pad driven from outside.
    fn arcs() -> Vec<NetArc> {
        let arc = |label: &str, input: &str, output: &str, delays: &[f64]| NetArc {
            label: label.to_string(),
            input: input.to_string(),
            output: output.to_string(),
            delays: delays.to_vec(),
        };
        vec![
            arc("out4ma c2p -> pad", "out4ma_c2p", "out4ma_pad", &[1.5, 1.25]),
            arc("in pad -> p2c", "in_pad", "in_p2c", &[0.1, 0.4]),
        ]
    }

    /// The printed run with the out4ma pad's rise `late_fs` after its delay.
    fn printed(late_fs: i64) -> String {
        let rise = (51_500_000 + late_fs) as u64;
        format!(
            "event 0 out4ma_c2p 0\ndrive 0 in_pad 0\nevent 0 in_pad 0\nevent 100000 in_p2c 0\n\
             event 1250000 out4ma_pad 0\n\
             event 50000000 out4ma_c2p 1\nevent 50000000 in_pad 1\ndrive 50000000 in_pad 1\n\
             event 50100000 in_p2c 1\nevent {rise} out4ma_pad 1\n\
             event 100000000 out4ma_c2p 0\ndrive 100000000 in_pad 0\nevent 100000000 in_pad 0\n\
             event 100400000 in_p2c 0\nevent 101250000 out4ma_pad 0\nend 150000000\n"
        )
    }

    fn judged(text: &str) -> Result<Vec<Timed>> {
        let timed = judge(&parse(text)?, &arcs())?;
        gate(&timed)?;
        Ok(timed)
    }

    #[test]
    fn the_bound_is_a_picosecond() {
        let timed = judged(&printed(0)).unwrap();
        assert_eq!(timed.len(), 4);
        assert!(timed.iter().all(|timed| timed.difference_ps().abs() < 1e-9), "{timed:?}");

        for late_fs in [900, -900] {
            assert!(judged(&printed(late_fs)).is_ok(), "{late_fs} fs");
        }
        for late_fs in [1100, -1100] {
            let error = format!("{:#}", judged(&printed(late_fs)).unwrap_err());
            assert!(error.contains("out4ma c2p -> pad 01") && error.contains("past 1 ps"), "{error}");
        }
    }

    fn timed(arc: &str, late_fs: u64) -> Timed {
        Timed {
            arc: arc.to_string(),
            edge: OutputEdge::Rise,
            input_fs: 0,
            output_fs: 1_000_000 + late_fs,
            expected: 1.0,
        }
    }

    #[test]
    fn the_worst_difference_is_found_in_either_order() {
        let small = timed("out4ma c2p -> pad", 200);
        let large = timed("in pad -> p2c", 700);
        assert_eq!(gate(&[small.clone(), large.clone()]).unwrap(), &large);
        assert_eq!(gate(&[large.clone(), small.clone()]).unwrap(), &large);

        // Early counts as much as late.
        let early = Timed { output_fs: 999_100, ..timed("triout16ma c2p_en -> pad", 0) };
        assert_eq!(worst(&[large.clone(), early.clone()]).unwrap(), &early);
        assert_eq!(worst(&[early.clone(), large.clone()]).unwrap(), &early);

        let over = timed("inout30ma pad -> p2c", 1100);
        for list in [[small.clone(), over.clone()], [over.clone(), small.clone()]] {
            assert!(gate(&list).unwrap_err().to_string().contains("inout30ma pad -> p2c 01"));
        }
        let missing = Timed { expected: f64::NAN, ..timed("inout30ma c2p -> pad", 0) };
        assert_eq!(worst(&[small.clone(), missing.clone()]).unwrap().arc, "inout30ma c2p -> pad");
        assert_eq!(worst(&[missing.clone(), small]).unwrap().arc, "inout30ma c2p -> pad");
        assert!(gate(&[missing]).is_err());
        assert!(gate(&[]).is_err());
    }

    #[test]
    fn garbled_or_unknown_lines_fail() {
        let good = printed(0);
        for (change, expected) in [
            (good.replacen("event 50100000 in_p2c 1", "event 50100000 in_p2c 2", 1), "unparsed line"),
            (good.replacen("event 50100000 in_p2c 1", "event 5.01e7 in_p2c 1", 1), "unparsed line"),
            (good.replacen("event 50100000 in_p2c 1", "event 50100000 in_p2c", 1), "unparsed line"),
            (good.replacen("event 50100000 in_p2c 1", "event -1 in_p2c 1", 1), "unparsed line"),
            (format!("SDF WARNING: testbench.v:27: Unable to open SDF file \"x.sdf\".\n{good}"), "unparsed line"),
            (format!("{good}event 150000001 in_p2c 1\n"), "after the end"),
            (good.replacen("end 150000000\n", "", 1), "no end line"),
            (good.replacen("event 100000000 out4ma_c2p 0", "event 10000000 out4ma_c2p 0", 1), "time runs backwards"),
        ] {
            assert_ne!(change, good);
            let error = format!("{:#}", judged(&change).unwrap_err());
            assert!(error.contains(expected), "{error:?} does not name {expected:?}");
        }
        assert!(parse("end 5\n").is_err());
        assert!(parse("").is_err());
    }

    #[test]
    fn missing_unknown_or_unexplained_changes_fail() {
        let good = printed(0);
        for (change, expected) in [
            (good.replacen("event 101250000 out4ma_pad 0\n", "", 1), "no 10 edge of out4ma c2p -> pad came"),
            (good.replacen("event 101250000 out4ma_pad 0", "event 101250000 out4ma_pad x", 1), "unknown"),
            (good.replacen("event 1250000 out4ma_pad 0\n", "", 1), "unknown after the first stimulus"),
            (
                good.replacen(
                    "event 50000000 in_pad 1\ndrive 50000000 in_pad 1",
                    "drive 50000000 in_pad 1\nevent 50000001 in_pad 1",
                    1,
                ),
                "follows its drive",
            ),
            (good.replacen("event 0 out4ma_c2p 0", "event 0 out16ma_c2p 0", 1), "no arc of the design uses"),
            (
                good.replacen("event 50100000 in_p2c 1", "event 50100000 in_p2c 1\nevent 50100001 in_p2c 1", 1),
                "not a change",
            ),
        ] {
            assert_ne!(change, good);
            let error = format!("{:#}", judged(&change).unwrap_err());
            assert!(error.contains(expected), "{error:?} does not name {expected:?}");
        }

        // Two causes at once
        let mut two = arcs();
        two.push(NetArc { label: "out4ma other -> pad".to_string(), input: "in_pad".to_string(), ..two[0].clone() });
        let error = format!("{:#}", judge(&parse(&good).unwrap(), &two).unwrap_err());
        assert!(error.contains("2 of its causes changed at 50000000 fs"), "{error}");
    }

    #[test]
    fn two_delays_serve_the_edges_to_and_from_z() {
        let arc = &arcs()[0];
        let delays: Vec<f64> = [
            OutputEdge::Rise,
            OutputEdge::Fall,
            OutputEdge::ZeroToZ,
            OutputEdge::ZToOne,
            OutputEdge::OneToZ,
            OutputEdge::ZToZero,
        ]
        .into_iter()
        .map(|edge| arc.delay(edge).unwrap())
        .collect();
        assert_eq!(delays, [1.5, 1.25, 1.5, 1.5, 1.25, 1.25]);
        let six = NetArc { delays: vec![1.0, 2.0, 3.0, 4.0, 5.0, 6.0], ..arc.clone() };
        assert_eq!(six.delay(OutputEdge::OneToZ), Some(5.0));
        assert_eq!(NetArc { delays: vec![1.0], ..arc.clone() }.delay(OutputEdge::Rise), None);
    }
}
