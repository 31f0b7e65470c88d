use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::char::cells::Edge;
use crate::char::paths::{BOARD_LOAD_PF, C2P_TRANSITION_NS, P2C_LOAD_PF, PATHS, TimedPath, deck, spice_arrival};
use crate::char::{netlists, recipe};
use crate::kit::{Kit, liberty};
use crate::spice::runner::Runner;

/// The script that OpenSTA runs, and the folder of the path netlists, below the project root.
pub const SCRIPT: &str = "tcl/timed_paths.tcl";
pub const NETLISTS: &str = "tests/cases/paths";

/// OpenSTA's arrival may differ from the transistor-level run by this share of the latter.
pub const BOUND_PCT: f64 = 10.0;

impl TimedPath {
    /// The pins that OpenSTA's report lists from c2p to p2c. A pin that ends one stage and
    /// starts the next is listed once.
    pub fn pins(&self) -> Vec<String> {
        let mut pins = vec!["c2p".to_string()];
        for stage in self.stages {
            for pin in [stage.input, stage.output] {
                let name = format!("{}/{pin}", stage.instance);
                if pins.last() != Some(&name) {
                    pins.push(name);
                }
            }
        }
        pins.push("p2c".to_string());
        pins
    }

    pub fn netlist(&self, root: &Path) -> PathBuf {
        root.join(NETLISTS).join(format!("{}.v", self.name))
    }
}

/// One row of OpenSTA's path report.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    /// The pin, or `input external delay`.
    pub pin: String,
    pub edge: Edge,
    pub cap: Option<f64>,
    pub slew: Option<f64>,
    pub delay: f64,
    pub time: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub arrival: f64,
    pub points: Vec<Point>,
}

impl Timing {
    pub fn point(&self, pin: &str) -> Result<&Point> {
        self.points.iter().find(|point| point.pin == pin).ok_or_else(|| anyhow!("the report has no pin {pin}"))
    }
}

const MARKER: &str = "timed path from c2p ";
const EXTERNAL: &str = "input external delay";

fn edge_named(name: &str) -> Option<Edge> {
    match name {
        "rise" => Some(Edge::Rise),
        "fall" => Some(Edge::Fall),
        _ => None,
    }
}

fn edge_marked(mark: &str) -> Option<Edge> {
    match mark {
        "^" => Some(Edge::Rise),
        "v" => Some(Edge::Fall),
        _ => None,
    }
}

const COLUMNS: [&str; 4] = ["Cap", "Slew", "Delay", "Time"];

/// Where each figure of a row ends, as the header line places its column names. OpenSTA
/// aligns each figure to the right end of its column's name.
fn columns(header: &str) -> Option<[usize; 4]> {
    let words: Vec<&str> = header.split_whitespace().collect();
    if words[..] != ["Cap", "Slew", "Delay", "Time", "Description"] {
        return None;
    }
    let mut ends = [0; 4];
    let mut from = 0;
    for (end, name) in ends.iter_mut().zip(COLUMNS) {
        *end = from + header[from..].find(name)? + name.len();
        from = *end;
    }
    Some(ends)
}

/// Reads one row by the header's columns. A Cap or Slew column may be blank.
fn row(line: &str, ends: &[usize; 4]) -> Option<Point> {
    let mut figures = [None; 4];
    let mut from = 0;
    for (figure, &end) in figures.iter_mut().zip(ends) {
        let field = line.get(from..end)?.trim();
        if !field.is_empty() {
            let value: f64 = field.parse().ok()?;
            if !value.is_finite() {
                return None;
            }
            *figure = Some(value);
        }
        from = end;
    }
    let [cap, slew, delay, time] = figures;
    let words: Vec<&str> = line[from..].split_whitespace().collect();
    let (&mark, description) = words.split_first()?;
    let pin = match description {
        ["input", "external", "delay"] if cap.is_none() && slew.is_none() => EXTERNAL.to_string(),
        [pin, owner] if owner.starts_with('(') && owner.ends_with(')') && slew.is_some() => pin.to_string(),
        _ => return None,
    };
    Some(Point { pin, edge: edge_marked(mark)?, cap, slew, delay: delay?, time: time? })
}

/// Reads the two reports that tcl/timed_paths.tcl prints for one path, which must pass
/// through the path's pins on the edge of c2p and no other.
pub fn parse(output: &str, path: &TimedPath) -> Result<BTreeMap<Edge, Timing>> {
    let mut reports: BTreeMap<Edge, (Vec<Point>, Option<f64>)> = BTreeMap::new();
    let mut current: Option<Edge> = None;
    let mut ends: Option<[usize; 4]> = None;
    for line in output.lines() {
        let text = line.trim();
        let lower = text.to_ascii_lowercase();
        if lower.contains("warning") || lower.contains("error") {
            bail!("OpenSTA reported {text:?}");
        }
        if text.is_empty() {
            continue;
        }
        if let Some(name) = text.strip_prefix(MARKER) {
            let edge = edge_named(name).ok_or_else(|| anyhow!("unparsed line {text:?}"))?;
            ensure!(!reports.contains_key(&edge), "the c2p {} report appears twice", edge.name());
            reports.insert(edge, (Vec::new(), None));
            current = Some(edge);
            ends = None;
            continue;
        }
        let Some(edge) = current else { bail!("unparsed line {text:?}") };
        let (points, arrival) = reports.get_mut(&edge).unwrap();
        if text == "No paths found." {
            bail!("OpenSTA found no path from c2p {} to p2c", edge.name());
        }
        let known = matches!(
            text,
            "Startpoint: c2p (input port)"
                | "Endpoint: p2c (output port)"
                | "Path Group: unconstrained"
                | "Path Type: max"
                | "(Path is unconstrained)"
        ) || text.chars().all(|c| c == '-');
        if known {
            continue;
        }
        if let Some(found) = columns(line) {
            ensure!(ends.is_none(), "the c2p {} report has two column headers", edge.name());
            ends = Some(found);
            continue;
        }
        if let Some(value) = text.strip_suffix("data arrival time") {
            let value: f64 = value.trim().parse().map_err(|_| anyhow!("unparsed line {text:?}"))?;
            ensure!(arrival.is_none(), "the c2p {} report gives two arrivals", edge.name());
            ensure!(value.is_finite(), "the c2p {} arrival is {value}", edge.name());
            *arrival = Some(value);
            continue;
        }
        let ends = ends.as_ref().ok_or_else(|| anyhow!("unparsed line {text:?} before the column header"))?;
        points.push(row(line, ends).ok_or_else(|| anyhow!("unparsed line {text:?}"))?);
    }

    let expected = path.pins();
    let mut timings = BTreeMap::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let (points, arrival) = reports.remove(&edge).ok_or_else(|| anyhow!("no report from c2p {}", edge.name()))?;
        let arrival = arrival.ok_or_else(|| anyhow!("the c2p {} report gives no arrival", edge.name()))?;
        let pins: Vec<&str> = points.iter().map(|point| point.pin.as_str()).filter(|pin| *pin != EXTERNAL).collect();
        ensure!(
            pins == expected,
            "OpenSTA timed c2p {} through {}, not {}",
            edge.name(),
            pins.join(", "),
            expected.join(", ")
        );
        if let Some(point) = points.iter().find(|point| point.edge != edge) {
            bail!("OpenSTA took {} {} on the path from c2p {}", point.pin, point.edge.name(), edge.name());
        }
        let last = points.last().map(|point| point.time).unwrap_or(f64::NAN);
        ensure!(
            (last - arrival).abs() <= 1e-6,
            "the c2p {} report ends at {last} ns and gives an arrival of {arrival} ns",
            edge.name()
        );
        let timing = Timing { arrival, points };

        // The figures the script set
        let transition = timing.point("c2p")?.slew.unwrap_or(f64::NAN);
        ensure!(
            (transition - C2P_TRANSITION_NS).abs() <= 1e-6,
            "OpenSTA drove c2p {} with {transition} ns, not {C2P_TRANSITION_NS} ns",
            edge.name()
        );
        let (first, last) = (&path.stages[0], &path.stages[path.stages.len() - 1]);
        let board = timing.point(&format!("{}/{}", first.instance, first.output))?.cap.unwrap_or(f64::NAN);
        ensure!(board >= BOARD_LOAD_PF, "OpenSTA loaded the board with {board} pF, below {BOARD_LOAD_PF} pF");
        let p2c = timing.point(&format!("{}/{}", last.instance, last.output))?.cap.unwrap_or(f64::NAN);
        ensure!((p2c - P2C_LOAD_PF).abs() <= 1e-6, "OpenSTA loaded p2c with {p2c} pF, not {P2C_LOAD_PF} pF");
        timings.insert(edge, timing);
    }
    Ok(timings)
}

/// Times both edges of one path through one Liberty file with OpenSTA.
pub fn time_path(root: &Path, liberty_file: &Path, path: &TimedPath) -> Result<BTreeMap<Edge, Timing>> {
    ensure!(liberty_file.is_file(), "{} is missing", liberty_file.display());
    let held = liberty::cell_names(liberty_file)?;
    for cell in path.cells() {
        ensure!(held.iter().any(|name| name == cell), "{} holds no {cell}", liberty_file.display());
    }
    let context = || format!("OpenSTA on {} with {}", path.name, liberty_file.display());
    let output = sta(&root.join(SCRIPT), liberty_file, &path.netlist(root), path.name).with_context(context)?;
    parse(&output, path).with_context(context)
}

/// Runs one OpenSTA script on one path netlist and returns what it printed.
pub fn sta(script: &Path, liberty_file: &Path, netlist_file: &Path, design: &str) -> Result<String> {
    let figures = [C2P_TRANSITION_NS.to_string(), BOARD_LOAD_PF.to_string(), P2C_LOAD_PF.to_string()];
    super::opensta(
        script,
        &[
            ("TIMED_PATHS_LIBERTY", liberty_file.as_os_str()),
            ("TIMED_PATHS_NETLIST", netlist_file.as_os_str()),
            ("TIMED_PATHS_DESIGN", OsStr::new(design)),
            ("TIMED_PATHS_C2P_TRANSITION", OsStr::new(&figures[0])),
            ("TIMED_PATHS_BOARD_LOAD", OsStr::new(&figures[1])),
            ("TIMED_PATHS_P2C_LOAD", OsStr::new(&figures[2])),
        ],
    )
}

/// One path and edge at one corner, both arrivals in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub corner: String,
    pub path: &'static str,
    pub edge: Edge,
    pub sta: f64,
    pub spice: f64,
}

impl Comparison {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.sta - self.spice).abs() / self.spice.abs()
    }

    pub fn label(&self) -> String {
        format!("{} {} c2p {}", self.corner, self.path, self.edge.name())
    }
}

/// The comparison with the largest error. A NaN error counts as the largest.
pub fn worst(comparisons: &[Comparison]) -> Result<&Comparison> {
    super::largest(comparisons, Comparison::error_pct).context("no path was compared")
}

/// Fails on the worst comparison when it misses the bound, and returns it otherwise.
pub fn gate(comparisons: &[Comparison]) -> Result<&Comparison> {
    let worst = worst(comparisons)?;
    if !(worst.error_pct() <= BOUND_PCT) {
        bail!(
            "{}: OpenSTA gives {} ns and ngspice {} ns, {:.2}% apart, past {BOUND_PCT}%",
            worst.label(),
            worst.sta,
            worst.spice,
            worst.error_pct()
        );
    }
    Ok(worst)
}

/// A path that could not be timed on one side, at one corner.
#[derive(Clone, Debug)]
pub struct Untimed {
    pub corner: String,
    pub path: &'static str,
    pub reason: String,
}

/// Both arrivals of one path and edge at one corner, where each side gave one, in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Arrivals {
    pub corner: String,
    pub path: &'static str,
    pub edge: Edge,
    pub sta: Option<f64>,
    pub spice: Option<f64>,
}

impl Arrivals {
    pub fn comparison(&self) -> Option<Comparison> {
        Some(Comparison {
            corner: self.corner.clone(),
            path: self.path,
            edge: self.edge,
            sta: self.sta?,
            spice: self.spice?,
        })
    }
}

/// Times every path at every corner on both sides, writes the report and fails when a
/// path misses the bound or cannot be timed. `libraries` pairs each corner with its
/// Liberty file.
pub fn run(kit: &Kit, runner: &Runner, root: &Path, libraries: &[(String, PathBuf)], report_path: &Path) -> Result<()> {
    ensure!(!libraries.is_empty(), "no corner to time");
    let (repaired, _) = netlists::write_repaired(kit, &runner.build)?;
    let repaired_text =
        std::fs::read_to_string(&repaired).with_context(|| format!("cannot read {}", repaired.display()))?;

    let mut arrivals = Vec::new();
    let mut untimed = Vec::new();
    for (name, _) in libraries {
        for path in &PATHS {
            for edge in [Edge::Rise, Edge::Fall] {
                arrivals.push(Arrivals { corner: name.clone(), path: path.name, edge, sta: None, spice: None });
            }
        }
    }

    // Transistor-level runs
    let mut decks = Vec::new();
    let mut decked = Vec::new();
    for (index, entry) in arrivals.iter().enumerate() {
        let corner = kit.corner(&entry.corner)?;
        let path = PATHS.iter().find(|path| path.name == entry.path).unwrap();
        let settings = recipe::adopted(&corner.name)
            .with_context(|| format!("no recipe is adopted at {}", corner.name))
            .map(|recipe| recipe.arcs());
        match settings
            .and_then(|settings| deck(corner, path, entry.edge, &repaired, &repaired_text, &settings, "paths"))
        {
            Ok(deck) => {
                decks.push(deck);
                decked.push(index);
            }
            Err(error) => {
                untimed.push(Untimed { corner: entry.corner.clone(), path: path.name, reason: format!("{error:#}") })
            }
        }
    }
    for (index, outcome) in decked.into_iter().zip(runner.run_all(&decks, "timed paths")) {
        let entry = &mut arrivals[index];
        match outcome.and_then(|outcome| spice_arrival(&outcome)) {
            Ok(arrival) => entry.spice = Some(arrival),
            Err(error) => untimed.push(Untimed {
                corner: entry.corner.clone(),
                path: entry.path,
                reason: format!("ngspice c2p {}: {error:#}", entry.edge.name()),
            }),
        }
    }

    // OpenSTA
    for (name, liberty_file) in libraries {
        for path in &PATHS {
            match time_path(root, liberty_file, path) {
                Ok(timings) => {
                    for entry in arrivals.iter_mut().filter(|entry| entry.corner == *name && entry.path == path.name) {
                        entry.sta = timings.get(&entry.edge).map(|timing| timing.arrival);
                    }
                }
                Err(error) => {
                    untimed.push(Untimed { corner: name.clone(), path: path.name, reason: format!("{error:#}") })
                }
            }
        }
    }
    report(&arrivals, &untimed, report_path)
}

fn figure(value: Option<f64>) -> String {
    value.map(|value| format!("{value:.4}")).unwrap_or_else(|| "none".to_string())
}

/// The report is written before a missed bound fails the check. An arrival without a
/// figure on either side fails the check too.
pub fn report(arrivals: &[Arrivals], untimed: &[Untimed], path: &Path) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Timed paths\n")?;
    writeln!(
        text,
        "This report is generated by `cargo run --release -- check` (src/check/paths.rs). Do not edit it by hand.\n"
    )?;
    writeln!(
        text,
        "OpenSTA times each path through our Liberty file of the corner, and ngspice runs the same path on the \
         whole repaired io netlist with the corner's adopted deck recipe. Both sides drive c2p with a transition of \
         {C2P_TRANSITION_NS} ns and load the pad net with {BOARD_LOAD_PF} pF on the board and p2c with \
         {P2C_LOAD_PF} pF. The arrival runs from c2p to p2c at the library's thresholds. The error is the \
         difference as a share of the ngspice arrival, and the bound is {BOUND_PCT}%.\n"
    )?;
    writeln!(text, "| path | netlist |\n|---|---|")?;
    for path in &PATHS {
        writeln!(text, "| {} | {NETLISTS}/{}.v |", path.label, path.name)?;
    }

    writeln!(text, "\n## Arrivals\n")?;
    writeln!(text, "| corner | path | c2p edge | OpenSTA (ns) | ngspice (ns) | error |\n|---|---|---|---|---|---|")?;
    let mut comparisons = Vec::new();
    for entry in arrivals {
        let comparison = entry.comparison();
        let error = comparison.as_ref().map(|comparison| format!("{:.2}%", comparison.error_pct()));
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} |",
            entry.corner,
            entry.path,
            entry.edge.name(),
            figure(entry.sta),
            figure(entry.spice),
            error.unwrap_or_else(|| "none".to_string())
        )?;
        comparisons.extend(comparison);
    }

    let mut failures = Vec::new();
    match gate(&comparisons) {
        Ok(worst) => writeln!(text, "\nThe worst error is {:.2}%, {}.", worst.error_pct(), worst.label())?,
        Err(error) => {
            match worst(&comparisons) {
                Ok(worst) => writeln!(
                    text,
                    "\nThe worst error is {:.2}%, {}, past the bound.",
                    worst.error_pct(),
                    worst.label()
                )?,
                Err(_) => writeln!(text, "\nNo path was compared.")?,
            }
            failures.push(format!("{error:#}"));
        }
    }
    if comparisons.len() < arrivals.len() {
        failures.push(format!("{} of {} arrivals lack a figure", arrivals.len() - comparisons.len(), arrivals.len()));
    }

    if !untimed.is_empty() {
        writeln!(text, "\n## Paths not timed\n")?;
        writeln!(text, "Each of these fails the check.\n")?;
        writeln!(text, "| corner | path | reason |\n|---|---|---|")?;
        for entry in untimed {
            writeln!(text, "| {} | {} | {} |", entry.corner, entry.path, entry.reason.replace('|', "\\|"))?;
            failures.push(format!("{} {}: {}", entry.corner, entry.path, entry.reason));
        }
    }
    super::write_report(path, &text, "timed paths", &failures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(NETLISTS).join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    /// A report that OpenSTA printed for tcl/timed_paths.tcl, kept as a fixture.
    fn captured(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/paths").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn comparison(path: &'static str, edge: Edge, sta: f64, spice: f64) -> Comparison {
        Comparison { corner: "typ".to_string(), path, edge, sta, spice }
    }

    #[test]
    fn the_bound_is_ten_per_cent_of_the_ngspice_arrival() {
        for (sta, passes) in [(2.198, true), (1.802, true), (2.202, false), (1.798, false)] {
            let list = [comparison("out16ma_in", Edge::Rise, sta, 2.0)];
            let result = gate(&list);
            assert_eq!(result.is_ok(), passes, "OpenSTA {sta} ns against ngspice 2 ns: {result:?}");
        }

        let error = gate(&[comparison("inout30ma", Edge::Fall, 2.202, 2.0)]).unwrap_err().to_string();
        assert!(error.contains("typ inout30ma c2p fall"), "{error}");
    }

    #[test]
    fn the_worst_path_is_found_in_either_order() {
        let small = comparison("out16ma_in", Edge::Rise, 2.02, 2.0);
        let large = comparison("inout30ma", Edge::Fall, 2.1, 2.0);
        assert_eq!(gate(&[small.clone(), large.clone()]).unwrap(), &large);
        assert_eq!(gate(&[large.clone(), small.clone()]).unwrap(), &large);

        let over = comparison("inout30ma", Edge::Rise, 2.3, 2.0);
        for list in [[small.clone(), over.clone()], [over.clone(), small.clone()]] {
            assert!(gate(&list).unwrap_err().to_string().contains("typ inout30ma c2p rise"));
        }
    }

    #[test]
    fn a_missing_or_unreadable_arrival_fails() {
        assert!(gate(&[]).is_err());
        assert!(gate(&[comparison("out16ma_in", Edge::Rise, f64::NAN, 2.0)]).is_err());
        assert!(gate(&[comparison("out16ma_in", Edge::Rise, 2.0, f64::NAN)]).is_err());
        assert!(gate(&[comparison("out16ma_in", Edge::Rise, 2.0, 0.0)]).is_err());

        // A NaN must not hide behind a finite error in either order.
        let good = comparison("out16ma_in", Edge::Rise, 2.0, 2.0);
        let bad = comparison("inout30ma", Edge::Fall, f64::NAN, 2.0);
        assert_eq!(worst(&[good.clone(), bad.clone()]).unwrap().path, "inout30ma");
        assert_eq!(worst(&[bad, good]).unwrap().path, "inout30ma");
    }

    #[test]
    fn pins_follow_the_stages() {
        let [out16ma, inout30ma] = &PATHS;
        assert_eq!(out16ma.pins(), ["c2p", "driver/c2p", "driver/pad", "receiver/pad", "receiver/p2c", "p2c"]);
        assert_eq!(inout30ma.pins(), ["c2p", "io/c2p", "io/pad", "io/p2c", "p2c"]);
        assert_eq!(out16ma.cells(), ["sg13g2_IOPadIn", "sg13g2_IOPadOut16mA"]);
        assert_eq!(inout30ma.cells(), ["sg13g2_IOPadInOut30mA"]);
    }

    #[test]
    fn reads_both_reports_of_each_path() {
        for (path, rise, fall) in [(&PATHS[0], 2.1, 2.8), (&PATHS[1], 2.3, 3.0)] {
            let timings = parse(&captured(&format!("{}.report.txt", path.name)), path).unwrap();
            assert_eq!(timings[&Edge::Rise].arrival, rise);
            assert_eq!(timings[&Edge::Fall].arrival, fall);
        }

        let timings = parse(&captured("out16ma_in.report.txt"), &PATHS[0]).unwrap();
        let pad = timings[&Edge::Fall].point("driver/pad").unwrap();
        assert_eq!((pad.cap, pad.slew, pad.delay, pad.time), (Some(5.2), Some(1.3), 1.8, 1.8));
        let receiver = timings[&Edge::Rise].point("receiver/pad").unwrap();
        assert_eq!((receiver.cap, receiver.slew), (None, Some(1.4)));
        assert_eq!(timings[&Edge::Rise].points[0].pin, EXTERNAL);
    }

    /// The report of the first path with one change, which must fail naming `expected`.
    fn fails(change: impl Fn(&str) -> String, expected: &str) {
        let text = change(&captured("out16ma_in.report.txt"));
        let error = parse(&text, &PATHS[0]).map(|_| ()).unwrap_err().to_string();
        assert!(error.contains(expected), "{error:?} does not name {expected:?}");
    }

    #[test]
    fn garbled_or_missing_output_fails() {
        fails(|_| String::new(), "no report from c2p rise");
        fails(|text| text.replace("2.800000   data arrival time", "2.8OOOOO   data arrival time"), "unparsed line");
        fails(
            |text| text.replace("   1.800000    1.800000 v driver/pad", "   1.8000    v driver/pad"),
            "unparsed line",
        );
        fails(
            |text| text.replace("                                       2.800000   data arrival time\n", ""),
            "no arrival",
        );
        fails(|text| text.replace("Path Type: max", "Path Type: min"), "unparsed line");
        fails(|text| text.replace("(Path is unconstrained)", "(Path is unconstrained)\nslack 0.1"), "unparsed line");
        fails(|text| format!("Information: design read\n{text}"), "unparsed line");
        fails(|text| text[..text.find("timed path from c2p fall").unwrap()].to_string(), "no report from c2p fall");
        fails(|text| text.replace("timed path from c2p fall", "timed path from c2p rise"), "appears twice");
        fails(|text| text.replace("timed path from c2p fall", "timed path from c2p both"), "unparsed line");
    }

    #[test]
    fn warnings_errors_and_missing_paths_fail() {
        fails(|text| format!("Warning: There is 1 combinational loop in the design.\n{text}"), "combinational loop");
        fails(
            |text| format!("{text}Warning 198: out16ma_in.v line 6, module sg13g2_IOPadIn not found.\n"),
            "not found",
        );
        fails(|text| format!("{text}Error: cannot read file x.lib.\n"), "cannot read");
        fails(
            |text| {
                let fall = text.find("timed path from c2p fall").unwrap();
                format!("{}timed path from c2p fall\nNo paths found.\n", &text[..fall])
            },
            "no path from c2p fall",
        );
    }

    #[test]
    fn a_path_through_other_pins_or_edges_fails() {
        // The first path's report read as the second's passes through the wrong pins.
        let error = parse(&captured("out16ma_in.report.txt"), &PATHS[1]).unwrap_err().to_string();
        assert!(error.contains("not c2p, io/c2p"), "{error}");

        let receiver = "               1.400000    0.000000    2.000000 ^ receiver/pad (sg13g2_IOPadIn)\n";
        fails(|text| text.replacen(receiver, "", 1), "through c2p, driver/c2p, driver/pad, receiver/p2c, p2c");
        fails(
            |text| text.replacen("^ receiver/p2c", "v receiver/p2c", 1),
            "receiver/p2c fall on the path from c2p rise",
        );
        fails(
            |text| text.replacen("2.100000   data arrival time", "2.200000   data arrival time", 1),
            "ends at 2.1 ns",
        );
    }

    #[test]
    fn figures_other_than_the_stated_ones_fail() {
        fails(|text| text.replacen("0.040000    0.100000", "0.040000    0.200000", 1), "with 0.2 ns, not 0.1 ns");
        fails(|text| text.replacen("5.200000    1.300000", "4.900000    1.300000", 1), "board with 4.9 pF");
        fails(|text| text.replacen("0.024000    0.090000", "0.048000    0.090000", 1), "p2c with 0.048 pF");
    }

    /// Instance, cell and each pin's net.
    type Connected = (String, String, Vec<(String, String)>);

    /// The instances of a netlist that names its connections.
    fn verilog_instances(text: &str) -> Vec<Connected> {
        let mut instances = Vec::new();
        for line in text.lines().map(str::trim).filter(|line| line.starts_with("sg13g2_")) {
            let (head, pins) = line.split_once('(').unwrap();
            let mut words = head.split_whitespace();
            let (cell, name) = (words.next().unwrap().to_string(), words.next().unwrap().to_string());
            let pins = pins
                .trim_end_matches(");")
                .split(',')
                .map(|pin| {
                    let (pin, net) = pin.trim().trim_start_matches('.').split_once('(').unwrap();
                    (pin.to_string(), net.trim_end_matches(')').to_string())
                })
                .collect();
            instances.push((name, cell, pins));
        }
        instances
    }

    #[test]
    fn the_verilog_netlists_hold_the_same_instances() {
        for path in &PATHS {
            let text = case(&format!("{}.v", path.name));
            assert!(text.starts_with(&format!("module {} (c2p, p2c);", path.name)), "{}", path.name);
            let expected: Vec<_> = path
                .instances
                .iter()
                .map(|instance| {
                    let pins = instance.nets.iter().map(|(pin, net)| (pin.to_string(), net.to_string())).collect();
                    (instance.name.to_string(), instance.cell.to_string(), pins)
                })
                .collect();
            assert_eq!(verilog_instances(&text), expected, "{}", path.name);
        }
    }

    fn arrivals(path: &'static str, edge: Edge, sta: Option<f64>, spice: Option<f64>) -> Arrivals {
        Arrivals { corner: "typ".to_string(), path, edge, sta, spice }
    }

    #[test]
    fn the_report_lists_every_arrival_and_fails_on_what_was_not_timed() {
        let folder = std::env::temp_dir().join(format!("wholepad-paths-report-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let file = folder.join("timed-paths.md");
        let within = [
            arrivals("out16ma_in", Edge::Rise, Some(2.1), Some(2.0)),
            arrivals("inout30ma", Edge::Fall, Some(2.9), Some(3.0)),
        ];

        report(&within, &[], &file).unwrap();
        let text = std::fs::read_to_string(&file).unwrap();
        assert!(text.contains("| typ | out16ma_in | rise | 2.1000 | 2.0000 | 5.00% |"), "{text}");
        assert!(text.contains("| typ | inout30ma | fall | 2.9000 | 3.0000 | 3.33% |"), "{text}");
        assert!(text.contains("The worst error is 5.00%, typ out16ma_in c2p rise."), "{text}");

        let untimed =
            [Untimed { corner: "typ".to_string(), path: "inout30ma", reason: "x.lib holds no cell".to_string() }];
        let error = report(&within, &untimed, &file).unwrap_err().to_string();
        assert!(error.contains("typ inout30ma: x.lib holds no cell"), "{error}");
        assert!(std::fs::read_to_string(&file).unwrap().contains("## Paths not timed"));

        // A row without an OpenSTA figure fails even when no reason came with it.
        let half = [within[0].clone(), arrivals("inout30ma", Edge::Rise, None, Some(2.0))];
        let error = report(&half, &[], &file).unwrap_err().to_string();
        assert!(error.contains("1 of 2 arrivals lack a figure"), "{error}");
        assert!(std::fs::read_to_string(&file).unwrap().contains("| typ | inout30ma | rise | none | 2.0000 | none |"));

        assert!(report(&[], &[], &file).is_err());
        let over = [arrivals("out16ma_in", Edge::Fall, Some(2.3), Some(2.0))];
        assert!(report(&over, &[], &file).unwrap_err().to_string().contains("15.00%"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
