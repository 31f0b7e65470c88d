use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::char::cells::Edge;
use crate::char::paths::{Library, PATHS, PathNetlists, Row, TimedPath, deck, rows_at, spice_arrival};
use crate::char::{netlists, recipe};
use crate::kit::{Kit, liberty};
use crate::spice::runner::Runner;

/// The script that OpenSTA runs, and the folder of the path netlists, below the project root.
pub const SCRIPT: &str = "tcl/timed_paths.tcl";
pub const NETLISTS: &str = "tests/cases/paths";

/// OpenSTA's arrival may differ from the transistor-level run by this share of the latter.
pub const BOUND_PCT: f64 = 10.0;

impl TimedPath {
    /// The pins that OpenSTA's report lists from the input port to the output port, each
    /// with its edge after `edge` at the input. A pin that ends one stage and starts the
    /// next is listed once.
    pub fn pins(&self, edge: Edge) -> Vec<(String, Edge)> {
        let mut pins = vec![(self.input.to_string(), edge)];
        let mut current = edge;
        for stage in self.stages {
            let input = (format!("{}/{}", stage.instance, stage.input), current);
            if stage.inverting {
                current = current.opposite();
            }
            let output = (format!("{}/{}", stage.instance, stage.output), current);
            for pin in [input, output] {
                if pins.last().map(|(name, _)| name) != Some(&pin.0) {
                    pins.push(pin);
                }
            }
        }
        pins.push((self.output.to_string(), current));
        pins
    }

    pub fn netlist(&self, root: &Path) -> PathBuf {
        root.join(NETLISTS).join(format!("{}.v", self.name))
    }
}

/// OpenSTA's two timings of a path, the late arrival of setup checks and the early arrival
/// of hold checks.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum PathDelay {
    Max,
    Min,
}

impl PathDelay {
    pub const BOTH: [PathDelay; 2] = [PathDelay::Max, PathDelay::Min];

    pub fn name(self) -> &'static str {
        match self {
            PathDelay::Max => "max",
            PathDelay::Min => "min",
        }
    }

    fn named(name: &str) -> Option<PathDelay> {
        PathDelay::BOTH.into_iter().find(|delay| delay.name() == name)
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

const MARKER: &str = "timed path from ";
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

/// Reads the four reports that tcl/timed_paths.tcl prints for one row, each edge with
/// each path delay, which must pass through the path's pins on the edges that its stages
/// give and no other.
pub fn parse(output: &str, row: &Row) -> Result<BTreeMap<(Edge, PathDelay), Timing>> {
    let path = row.path;
    let input = path.input;
    let marker = format!("{MARKER}{input} ");
    let startpoint = format!("Startpoint: {input} (input port)");
    let endpoint = format!("Endpoint: {} (output port)", path.output);
    let mut reports: BTreeMap<(Edge, PathDelay), (Vec<Point>, Option<f64>)> = BTreeMap::new();
    let mut current: Option<(Edge, PathDelay)> = None;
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
        if let Some(names) = text.strip_prefix(&marker) {
            let key = match names.split_once(' ') {
                Some((edge, delay)) => edge_named(edge).zip(PathDelay::named(delay)),
                None => None,
            };
            let key = key.ok_or_else(|| anyhow!("unparsed line {text:?}"))?;
            ensure!(!reports.contains_key(&key), "the {input} {names} report appears twice");
            reports.insert(key, (Vec::new(), None));
            current = Some(key);
            ends = None;
            continue;
        }
        let Some((edge, delay)) = current else { bail!("unparsed line {text:?}") };
        let named = format!("{input} {} {}", edge.name(), delay.name());
        let (points, arrival) = reports.get_mut(&(edge, delay)).unwrap();
        if text == "No paths found." {
            bail!("OpenSTA found no path from {input} {} to {} ({})", edge.name(), path.output, delay.name());
        }
        let known = text == startpoint
            || text == endpoint
            || text == format!("Path Type: {}", delay.name())
            || matches!(text, "Path Group: unconstrained" | "(Path is unconstrained)")
            || text.chars().all(|c| c == '-');
        if known {
            continue;
        }
        if let Some(found) = columns(line) {
            ensure!(ends.is_none(), "the {named} report has two column headers");
            ends = Some(found);
            continue;
        }
        if let Some(value) = text.strip_suffix("data arrival time") {
            let value: f64 = value.trim().parse().map_err(|_| anyhow!("unparsed line {text:?}"))?;
            ensure!(arrival.is_none(), "the {named} report gives two arrivals");
            ensure!(value.is_finite(), "the {named} arrival is {value}");
            *arrival = Some(value);
            continue;
        }
        let ends = ends.as_ref().ok_or_else(|| anyhow!("unparsed line {text:?} before the column header"))?;
        points.push(self::row(line, ends).ok_or_else(|| anyhow!("unparsed line {text:?}"))?);
    }

    let (driver, _) = path.board_stages()?;
    let last = &path.stages[path.stages.len() - 1];
    let mut timings = BTreeMap::new();
    for (edge, delay) in
        [Edge::Rise, Edge::Fall].into_iter().flat_map(|edge| PathDelay::BOTH.map(|delay| (edge, delay)))
    {
        let named = format!("{input} {} {}", edge.name(), delay.name());
        let (points, arrival) = reports.remove(&(edge, delay)).ok_or_else(|| anyhow!("no report from {named}"))?;
        let arrival = arrival.ok_or_else(|| anyhow!("the {named} report gives no arrival"))?;
        let expected = path.pins(edge);
        let pins: Vec<&str> = points.iter().map(|point| point.pin.as_str()).filter(|pin| *pin != EXTERNAL).collect();
        let names: Vec<&str> = expected.iter().map(|(name, _)| name.as_str()).collect();
        ensure!(pins == names, "OpenSTA timed {named} through {}, not {}", pins.join(", "), names.join(", "));
        for point in &points {
            let wanted = expected.iter().find(|(name, _)| *name == point.pin).map_or(edge, |(_, wanted)| *wanted);
            ensure!(point.edge == wanted, "OpenSTA took {} {} on the path from {named}", point.pin, point.edge.name());
        }
        let end = points.last().map(|point| point.time).unwrap_or(f64::NAN);
        ensure!(
            (end - arrival).abs() <= 1e-6,
            "the {named} report ends at {end} ns and gives an arrival of {arrival} ns"
        );
        let timing = Timing { arrival, points };

        // The figures the script set
        let transition = timing.point(input)?.slew.unwrap_or(f64::NAN);
        ensure!(
            (transition - path.input_transition_ns).abs() <= 1e-6,
            "OpenSTA drove {named} with {transition} ns, not {} ns",
            path.input_transition_ns
        );
        let board = timing.point(&format!("{}/{}", driver.instance, driver.output))?.cap.unwrap_or(f64::NAN);
        ensure!(board >= row.board_pf, "OpenSTA loaded the board with {board} pF, below {} pF", row.board_pf);
        let load = timing.point(&format!("{}/{}", last.instance, last.output))?.cap.unwrap_or(f64::NAN);
        ensure!(
            (load - path.output_load_pf).abs() <= 1e-6,
            "OpenSTA loaded {} with {load} pF, not {} pF",
            path.output,
            path.output_load_pf
        );
        timings.insert((edge, delay), timing);
    }
    Ok(timings)
}

/// Times both edges of one row with both path delays through our Liberty file and, for a
/// path with stdcells, the kit's stdcell Liberty file of the same corner.
pub fn time_path(
    root: &Path,
    liberty_file: &Path,
    stdcell_liberty: Option<&Path>,
    row: &Row,
) -> Result<BTreeMap<(Edge, PathDelay), Timing>> {
    let path = row.path;
    let mut files = vec![(liberty_file, Library::Pads)];
    match (path.has_stdcells(), stdcell_liberty) {
        (true, Some(file)) => files.push((file, Library::Stdcells)),
        (true, None) => bail!("{} holds stdcells, and no stdcell Liberty file was given", path.name),
        (false, Some(file)) => bail!("{} holds no stdcell, and {} was given", path.name, file.display()),
        (false, None) => {}
    }
    for (file, library) in files {
        ensure!(file.is_file(), "{} is missing", file.display());
        let held = liberty::cell_names(file)?;
        for cell in path.cells(library) {
            ensure!(held.iter().any(|name| name == cell), "{} holds no {cell}", file.display());
        }
    }
    let context = || format!("OpenSTA on {} with {}", path.name, liberty_file.display());
    let output =
        sta(&root.join(SCRIPT), liberty_file, stdcell_liberty, &path.netlist(root), row).with_context(context)?;
    parse(&output, row).with_context(context)
}

/// Runs one OpenSTA script on one path netlist and returns what it printed.
pub fn sta(
    script: &Path,
    liberty_file: &Path,
    stdcell_liberty: Option<&Path>,
    netlist_file: &Path,
    row: &Row,
) -> Result<String> {
    let path = row.path;
    let figures = [path.input_transition_ns.to_string(), row.board_pf.to_string(), path.output_load_pf.to_string()];
    let held = path.held_high.join(" ");
    super::opensta(
        script,
        &[
            ("TIMED_PATHS_LIBERTY", liberty_file.as_os_str()),
            ("TIMED_PATHS_STDCELL_LIBERTY", stdcell_liberty.map_or(OsStr::new(""), Path::as_os_str)),
            ("TIMED_PATHS_NETLIST", netlist_file.as_os_str()),
            ("TIMED_PATHS_DESIGN", OsStr::new(path.name)),
            ("TIMED_PATHS_INPUT", OsStr::new(path.input)),
            ("TIMED_PATHS_INPUT_TRANSITION", OsStr::new(&figures[0])),
            ("TIMED_PATHS_BOARD_LOAD", OsStr::new(&figures[1])),
            ("TIMED_PATHS_OUTPUT", OsStr::new(path.output)),
            ("TIMED_PATHS_OUTPUT_LOAD", OsStr::new(&figures[2])),
            ("TIMED_PATHS_HELD_HIGH", OsStr::new(&held)),
        ],
    )
}

/// What OpenSTA's late timing gives one row and edge at the board, against the limits of
/// our Liberty: the slew at the receiving pad against its max_transition, and the load of
/// the driver's pad against its max_capacitance.
#[derive(Clone, Debug, PartialEq)]
pub struct Range {
    pub corner: String,
    pub row: &'static Row,
    pub edge: Edge,
    pub pad_slew: f64,
    pub max_transition: f64,
    pub driver_load: f64,
    pub max_capacitance: f64,
}

impl Range {
    /// Why the row lies outside the Liberty's range, if it does.
    pub fn misses(&self) -> Vec<String> {
        let mut misses = Vec::new();
        if !(self.pad_slew <= self.max_transition) {
            misses.push(format!(
                "OpenSTA's pad slew of {} ns exceeds the receiver's max_transition of {} ns",
                self.pad_slew, self.max_transition
            ));
        }
        if !(self.driver_load <= self.max_capacitance) {
            misses.push(format!(
                "the driver's load of {} pF exceeds its max_capacitance of {} pF",
                self.driver_load, self.max_capacitance
            ));
        }
        misses
    }
}

pub fn ranges(
    liberty_file: &Path,
    corner: &str,
    row: &'static Row,
    timings: &BTreeMap<(Edge, PathDelay), Timing>,
) -> Result<Vec<Range>> {
    let path = row.path;
    let (driver, receiver) = path.board_stages()?;
    let shown = liberty_file.display();
    let cell = path.instance(receiver.instance)?.cell;
    let max_transition = liberty::read_limits(liberty_file, cell, receiver.input)?
        .max_transition
        .ok_or_else(|| anyhow!("{shown}: {cell} pin {} has no max_transition", receiver.input))?;
    let cell = path.instance(driver.instance)?.cell;
    let max_capacitance = liberty::read_limits(liberty_file, cell, driver.output)?
        .max_capacitance
        .ok_or_else(|| anyhow!("{shown}: {cell} pin {} has no max_capacitance", driver.output))?;

    let mut found = Vec::new();
    for ((edge, _), timing) in timings.iter().filter(|((_, delay), _)| *delay == PathDelay::Max) {
        let pad = format!("{}/{}", receiver.instance, receiver.input);
        let pad_slew = timing.point(&pad)?.slew.ok_or_else(|| anyhow!("the report gives {pad} no slew"))?;
        let load = format!("{}/{}", driver.instance, driver.output);
        let driver_load = timing.point(&load)?.cap.ok_or_else(|| anyhow!("the report gives {load} no load"))?;
        found.push(Range {
            corner: corner.to_string(),
            row,
            edge: *edge,
            pad_slew,
            max_transition,
            driver_load,
            max_capacitance,
        });
    }
    Ok(found)
}

/// One row, edge and path delay at one corner, both arrivals in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub corner: String,
    pub row: &'static Row,
    pub edge: Edge,
    pub delay: PathDelay,
    pub sta: f64,
    pub spice: f64,
}

impl Comparison {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.sta - self.spice).abs() / self.spice.abs()
    }

    pub fn label(&self) -> String {
        let path = self.row.path;
        format!(
            "{} {} {} pF {} {} {}",
            self.corner,
            path.name,
            self.row.board_pf,
            path.input,
            self.edge.name(),
            self.delay.name()
        )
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

/// A path that could not be timed on one side, at one corner, with its board where it
/// has a row there.
#[derive(Clone, Debug)]
pub struct Untimed {
    pub corner: String,
    pub path: &'static str,
    pub board_pf: Option<f64>,
    pub reason: String,
}

impl Untimed {
    fn of(corner: &str, row: &Row, reason: String) -> Untimed {
        Untimed { corner: corner.to_string(), path: row.path.name, board_pf: Some(row.board_pf), reason }
    }
}

/// The arrivals of one row and edge at one corner, where each side gave one, in ns.
/// OpenSTA gives a late and an early one, and ngspice the one of its run.
#[derive(Clone, Debug, PartialEq)]
pub struct Arrivals {
    pub corner: String,
    pub row: &'static Row,
    pub edge: Edge,
    pub max: Option<f64>,
    pub min: Option<f64>,
    pub spice: Option<f64>,
}

impl Arrivals {
    pub fn sta(&self, delay: PathDelay) -> Option<f64> {
        match delay {
            PathDelay::Max => self.max,
            PathDelay::Min => self.min,
        }
    }

    pub fn comparison(&self, delay: PathDelay) -> Option<Comparison> {
        Some(Comparison {
            corner: self.corner.clone(),
            row: self.row,
            edge: self.edge,
            delay,
            sta: self.sta(delay)?,
            spice: self.spice?,
        })
    }
}

/// Times every path at every corner on both sides, writes the report and fails when a
/// path misses the bound, lies outside the Liberty's range or cannot be timed.
/// `libraries` pairs each corner with our Liberty file.
pub fn run(kit: &Kit, runner: &Runner, root: &Path, libraries: &[(String, PathBuf)], report_path: &Path) -> Result<()> {
    ensure!(!libraries.is_empty(), "no corner to time");
    let (repaired, _) = netlists::write_repaired(kit, &runner.build)?;
    let netlists = PathNetlists::read(kit, &repaired)?;

    // Rows of each corner
    let mut arrivals = Vec::new();
    let mut untimed = Vec::new();
    let mut timed = Vec::new();
    for (name, liberty_file) in libraries {
        for path in &PATHS {
            match rows_at(path, name) {
                Ok(rows) => {
                    for row in rows {
                        timed.push((name.clone(), liberty_file, row));
                        for edge in [Edge::Rise, Edge::Fall] {
                            arrivals.push(Arrivals {
                                corner: name.clone(),
                                row,
                                edge,
                                max: None,
                                min: None,
                                spice: None,
                            });
                        }
                    }
                }
                Err(error) => untimed.push(Untimed {
                    corner: name.clone(),
                    path: path.name,
                    board_pf: None,
                    reason: format!("{error:#}"),
                }),
            }
        }
    }

    // Transistor-level runs
    let mut decks = Vec::new();
    let mut decked = Vec::new();
    for (index, entry) in arrivals.iter().enumerate() {
        let corner = kit.corner(&entry.corner)?;
        let settings = recipe::adopted(&corner.name)
            .with_context(|| format!("no recipe is adopted at {}", corner.name))
            .map(|recipe| recipe.arcs());
        match settings.and_then(|settings| deck(corner, entry.row, entry.edge, &netlists, &settings, "paths")) {
            Ok(deck) => {
                decks.push(deck);
                decked.push(index);
            }
            Err(error) => untimed.push(Untimed::of(&entry.corner, entry.row, format!("{error:#}"))),
        }
    }
    for (index, outcome) in decked.into_iter().zip(runner.run_all(&decks, "timed paths")) {
        let entry = &mut arrivals[index];
        match outcome.and_then(|outcome| spice_arrival(&outcome, entry.row.path)) {
            Ok(arrival) => entry.spice = Some(arrival),
            Err(error) => untimed.push(Untimed::of(
                &entry.corner,
                entry.row,
                format!("ngspice {} {}: {error:#}", entry.row.path.input, entry.edge.name()),
            )),
        }
    }

    // Stdcell Liberty of each corner
    let mut stdcell_files = BTreeMap::new();
    for (name, _) in libraries {
        let file = kit.corner(name).and_then(|corner| kit.stdcell_liberty(corner));
        stdcell_files.insert(name.clone(), file.map_err(|error| format!("{error:#}")));
    }

    // OpenSTA
    let mut found = Vec::new();
    for (name, liberty_file, row) in timed {
        let stdcell = match (row.path.has_stdcells(), &stdcell_files[&name]) {
            (false, _) => Ok(None),
            (true, Ok(file)) => Ok(Some(file.as_path())),
            (true, Err(reason)) => Err(anyhow!("{reason}")),
        };
        let timings = stdcell.and_then(|stdcell| time_path(root, liberty_file, stdcell, row));
        match timings.and_then(|timings| Ok((ranges(liberty_file, &name, row, &timings)?, timings))) {
            Ok((within, timings)) => {
                for entry in arrivals.iter_mut().filter(|entry| entry.corner == name && entry.row == row) {
                    entry.max = timings.get(&(entry.edge, PathDelay::Max)).map(|timing| timing.arrival);
                    entry.min = timings.get(&(entry.edge, PathDelay::Min)).map(|timing| timing.arrival);
                }
                found.extend(within);
            }
            Err(error) => untimed.push(Untimed::of(&name, row, format!("{error:#}"))),
        }
    }
    report(&arrivals, &found, &untimed, report_path)
}

fn figure(value: Option<f64>) -> String {
    value.map(|value| format!("{value:.4}")).unwrap_or_else(|| "none".to_string())
}

/// The report is written before a missed bound fails the check. An arrival without a
/// figure on either side fails the check too.
pub fn report(arrivals: &[Arrivals], ranges: &[Range], untimed: &[Untimed], path: &Path) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Timed paths\n")?;
    writeln!(
        text,
        "This report is generated by `cargo run --release -- check` (src/check/paths.rs). Do not edit it by hand.\n"
    )?;
    writeln!(
        text,
        "OpenSTA times each path through our Liberty file of the corner, with the kit's stdcell Liberty file of the \
         same corner for the stdcells, and ngspice runs the same path on the whole repaired io netlist and the kit's \
         stdcell netlist with the corner's adopted deck recipe. Both sides drive the path's input port with its \
         transition between the slew thresholds of our Liberty, load its output port and load the pad net with \
         the row's board. The arrival runs from the input port to the output port at the library's thresholds. \
         OpenSTA gives each path a late (max) arrival for setup checks and an early (min) arrival for hold checks, \
         and ngspice gives the one arrival of its run. Each error is the difference as a share of the ngspice \
         arrival, and the bound is {BOUND_PCT}% on both.\n"
    )?;
    writeln!(
        text,
        "| path | netlist | input port | input transition (ns) | output port | output load (pF) |\n\
         |---|---|---|---|---|---|"
    )?;
    for path in &PATHS {
        writeln!(
            text,
            "| {} | {NETLISTS}/{}.v | {} | {} | {} | {} |",
            path.label, path.name, path.input, path.input_transition_ns, path.output, path.output_load_pf
        )?;
    }

    writeln!(text, "\n## Arrivals\n")?;
    writeln!(
        text,
        "| corner | path | board (pF) | input edge | ngspice (ns) | OpenSTA max (ns) | error | OpenSTA min (ns) | \
         error |\n|---|---|---|---|---|---|---|---|---|"
    )?;
    let mut comparisons = Vec::new();
    for entry in arrivals {
        let mut line = format!(
            "| {} | {} | {} | {} | {} |",
            entry.corner,
            entry.row.path.name,
            entry.row.board_pf,
            entry.edge.name(),
            figure(entry.spice)
        );
        for delay in PathDelay::BOTH {
            let comparison = entry.comparison(delay);
            let error = comparison.as_ref().map(|comparison| format!("{:.2}%", comparison.error_pct()));
            write!(line, " {} | {} |", figure(entry.sta(delay)), error.unwrap_or_else(|| "none".to_string()))?;
            comparisons.extend(comparison);
        }
        writeln!(text, "{line}")?;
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
    let expected = PathDelay::BOTH.len() * arrivals.len();
    if comparisons.len() < expected {
        failures.push(format!("{} of {expected} arrivals lack a figure", expected - comparisons.len()));
    }

    writeln!(text, "\n## Liberty range\n")?;
    writeln!(
        text,
        "The bound holds only inside the range of our Liberty, so a row fails when OpenSTA's late slew at the \
         receiving pad exceeds that pad's max_transition, or the load that OpenSTA gives the driver's pad exceeds \
         its max_capacitance.\n"
    )?;
    writeln!(
        text,
        "| corner | path | board (pF) | input edge | pad slew (ns) | max_transition (ns) | driver load (pF) | \
         max_capacitance (pF) | within |\n|---|---|---|---|---|---|---|---|---|"
    )?;
    for range in ranges {
        let misses = range.misses();
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.4} | {} | {:.4} | {} | {} |",
            range.corner,
            range.row.path.name,
            range.row.board_pf,
            range.edge.name(),
            range.pad_slew,
            range.max_transition,
            range.driver_load,
            range.max_capacitance,
            if misses.is_empty() { "yes" } else { "no" }
        )?;
        for miss in misses {
            let path = range.row.path;
            failures.push(format!(
                "{} {} {} pF {} {}: {miss}",
                range.corner,
                path.name,
                range.row.board_pf,
                path.input,
                range.edge.name()
            ));
        }
    }

    if !untimed.is_empty() {
        writeln!(text, "\n## Paths not timed\n")?;
        writeln!(text, "Each of these fails the check.\n")?;
        writeln!(text, "| corner | path | board (pF) | reason |\n|---|---|---|---|")?;
        for entry in untimed {
            let board = entry.board_pf.map_or("none".to_string(), |board| board.to_string());
            writeln!(text, "| {} | {} | {board} | {} |", entry.corner, entry.path, entry.reason.replace('|', "\\|"))?;
            failures.push(format!("{} {}: {}", entry.corner, entry.path, entry.reason));
        }
    }
    super::write_report(path, &text, "timed paths", &failures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::paths::ROWS;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(NETLISTS).join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    /// A report that OpenSTA printed for tcl/timed_paths.tcl, kept as a fixture.
    fn captured(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/paths").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    /// The rows of the two pad paths at 5 pF, and of the framed path into sg13g2_IOPadIn at
    /// the fast corners.
    fn pads() -> &'static Row {
        &ROWS[0]
    }

    fn inout() -> &'static Row {
        &ROWS[1]
    }

    fn framed() -> &'static Row {
        rows_at(&PATHS[2], "fast_1p65V_3p6V_m40C").unwrap()[0]
    }

    fn comparison(row: &'static Row, edge: Edge, sta: f64, spice: f64) -> Comparison {
        Comparison { corner: "typ".to_string(), row, edge, delay: PathDelay::Max, sta, spice }
    }

    #[test]
    fn the_bound_is_ten_per_cent_of_the_ngspice_arrival() {
        for (sta, passes) in [(2.198, true), (1.802, true), (2.202, false), (1.798, false)] {
            let list = [comparison(pads(), Edge::Rise, sta, 2.0)];
            let result = gate(&list);
            assert_eq!(result.is_ok(), passes, "OpenSTA {sta} ns against ngspice 2 ns: {result:?}");
        }

        let error = gate(&[comparison(inout(), Edge::Fall, 2.202, 2.0)]).unwrap_err().to_string();
        assert!(error.contains("typ inout30ma 5 pF c2p fall max"), "{error}");
        let error = gate(&[comparison(framed(), Edge::Rise, 1.362, 1.586)]).unwrap_err().to_string();
        assert!(error.contains("typ out4ma_in 5.25 pF a rise max"), "{error}");

        // An early arrival is held to the same bound on either side.
        for (sta, passes) in [(1.802, true), (1.798, false), (2.198, true), (2.202, false)] {
            let early = Comparison { delay: PathDelay::Min, ..comparison(pads(), Edge::Fall, sta, 2.0) };
            let result = gate(std::slice::from_ref(&early));
            assert_eq!(result.is_ok(), passes, "early {sta} ns against ngspice 2 ns: {result:?}");
            if !passes {
                assert!(result.unwrap_err().to_string().contains("typ out16ma_in 5 pF c2p fall min"));
            }
        }
    }

    #[test]
    fn the_worst_path_is_found_in_either_order() {
        let small = comparison(pads(), Edge::Rise, 2.02, 2.0);
        let large = comparison(inout(), Edge::Fall, 2.1, 2.0);
        assert_eq!(gate(&[small.clone(), large.clone()]).unwrap(), &large);
        assert_eq!(gate(&[large.clone(), small.clone()]).unwrap(), &large);

        let over = comparison(framed(), Edge::Rise, 1.362, 1.586);
        for list in [[small.clone(), over.clone()], [over.clone(), small.clone()]] {
            assert!(gate(&list).unwrap_err().to_string().contains("typ out4ma_in 5.25 pF a rise"));
        }

        // The late and early arrivals of one row are judged apart.
        let late = comparison(framed(), Edge::Fall, 1.6, 1.586);
        let early = Comparison { delay: PathDelay::Min, ..comparison(framed(), Edge::Fall, 1.3, 1.586) };
        for list in [[late.clone(), early.clone()], [early.clone(), late.clone()]] {
            assert_eq!(gate(&list).unwrap_err().to_string().contains("a fall min"), true);
        }
    }

    #[test]
    fn a_missing_or_unreadable_arrival_fails() {
        assert!(gate(&[]).is_err());
        assert!(gate(&[comparison(pads(), Edge::Rise, f64::NAN, 2.0)]).is_err());
        assert!(gate(&[comparison(pads(), Edge::Rise, 2.0, f64::NAN)]).is_err());
        assert!(gate(&[comparison(pads(), Edge::Rise, 2.0, 0.0)]).is_err());

        // A NaN must not hide behind a finite error in either order.
        let good = comparison(pads(), Edge::Rise, 2.0, 2.0);
        let bad = comparison(inout(), Edge::Fall, f64::NAN, 2.0);
        assert_eq!(worst(&[good.clone(), bad.clone()]).unwrap().row.path.name, "inout30ma");
        assert_eq!(worst(&[bad, good]).unwrap().row.path.name, "inout30ma");
    }

    #[test]
    fn pins_follow_the_stages() {
        let [out16ma, inout30ma, out4ma_in, ..] = &PATHS;
        let names = |path: &TimedPath| path.pins(Edge::Rise).into_iter().map(|(pin, _)| pin).collect::<Vec<_>>();
        assert_eq!(names(out16ma), ["c2p", "driver/c2p", "driver/pad", "receiver/pad", "receiver/p2c", "p2c"]);
        assert_eq!(names(inout30ma), ["c2p", "io/c2p", "io/pad", "io/p2c", "p2c"]);
        assert_eq!(out16ma.cells(Library::Pads), ["sg13g2_IOPadIn", "sg13g2_IOPadOut16mA"]);
        assert_eq!(inout30ma.cells(Library::Pads), ["sg13g2_IOPadInOut30mA"]);
        assert!(inout30ma.cells(Library::Stdcells).is_empty());

        // The inverter turns the edge of its output and of the port after it.
        for edge in [Edge::Rise, Edge::Fall] {
            let pins = out4ma_in.pins(edge);
            assert_eq!(pins.len(), 10);
            assert_eq!(pins[..8].iter().filter(|(_, found)| *found != edge).count(), 0, "{pins:?}");
            assert_eq!(pins[8], ("inverter/Y".to_string(), edge.opposite()));
            assert_eq!(pins[9], ("y".to_string(), edge.opposite()));
        }
    }

    #[test]
    fn reads_all_four_reports_of_each_path() {
        let (max, min) = (PathDelay::Max, PathDelay::Min);
        for (row, late, early) in [
            (pads(), [2.1, 2.8], [2.12, 2.7]),
            (inout(), [2.3, 3.0], [2.29, 2.8]),
            (framed(), [1.597946, 3.559922], [1.589351, 3.547039]),
        ] {
            let timings = parse(&captured(&format!("{}.report.txt", row.path.name)), row).unwrap();
            assert_eq!(timings.len(), 4);
            for (edge, late, early) in [(Edge::Rise, late[0], early[0]), (Edge::Fall, late[1], early[1])] {
                assert_eq!((timings[&(edge, max)].arrival, timings[&(edge, min)].arrival), (late, early));
            }
        }

        let timings = parse(&captured("out16ma_in.report.txt"), pads()).unwrap();
        let pad = timings[&(Edge::Fall, max)].point("driver/pad").unwrap();
        assert_eq!((pad.cap, pad.slew, pad.delay, pad.time), (Some(5.2), Some(1.3), 1.8, 1.8));
        let receiver = timings[&(Edge::Rise, max)].point("receiver/pad").unwrap();
        assert_eq!((receiver.cap, receiver.slew), (None, Some(1.4)));
        let receiver = timings[&(Edge::Rise, min)].point("receiver/pad").unwrap();
        assert_eq!((receiver.cap, receiver.slew), (None, Some(1.0)));
        assert_eq!(timings[&(Edge::Rise, max)].points[0].pin, EXTERNAL);

        let timings = parse(&captured("out4ma_in.report.txt"), framed()).unwrap();
        let rise = &timings[&(Edge::Rise, max)];
        assert_eq!(rise.point("receiver/p2c").unwrap().delay, -0.704671);
        assert_eq!((rise.point("y").unwrap().edge, rise.point("inverter/A").unwrap().edge), (Edge::Fall, Edge::Rise));
    }

    /// A change of the first `from` after `marker` in a report.
    fn text_after(marker: &'static str) -> impl Fn(&str, &str, &str) -> String {
        move |text, from, to| {
            let start = text.find(marker).unwrap();
            format!("{}{}", &text[..start], text[start..].replacen(from, to, 1))
        }
    }

    /// The report of the first path with one change, which must fail naming `expected`.
    fn fails(change: impl Fn(&str) -> String, expected: &str) {
        let text = change(&captured("out16ma_in.report.txt"));
        let error = parse(&text, pads()).map(|_| ()).unwrap_err().to_string();
        assert!(error.contains(expected), "{error:?} does not name {expected:?}");
    }

    /// The same for the framed path into sg13g2_IOPadIn.
    fn framed_fails(change: impl Fn(&str) -> String, expected: &str) {
        let text = change(&captured("out4ma_in.report.txt"));
        let error = parse(&text, framed()).map(|_| ()).unwrap_err().to_string();
        assert!(error.contains(expected), "{error:?} does not name {expected:?}");
    }

    #[test]
    fn garbled_or_missing_output_fails() {
        fails(|_| String::new(), "no report from c2p rise max");
        fails(|text| text.replace("2.800000   data arrival time", "2.8OOOOO   data arrival time"), "unparsed line");
        fails(
            |text| text.replace("   1.800000    1.800000 v driver/pad", "   1.8000    v driver/pad"),
            "unparsed line",
        );
        fails(
            |text| text.replace("                                       2.800000   data arrival time\n", ""),
            "no arrival",
        );
        fails(|text| text.replacen("Path Type: max", "Path Type: min", 1), "unparsed line \"Path Type: min\"");
        fails(|text| text.replacen("Path Type: min", "Path Type: max", 1), "unparsed line \"Path Type: max\"");
        fails(|text| text.replace("(Path is unconstrained)", "(Path is unconstrained)\nslack 0.1"), "unparsed line");
        fails(|text| format!("Information: design read\n{text}"), "unparsed line");
        fails(
            |text| text[..text.find("timed path from c2p rise min").unwrap()].to_string(),
            "no report from c2p rise min",
        );
        fails(|text| text.replace("timed path from c2p fall max", "timed path from c2p rise max"), "appears twice");
        fails(|text| text.replace("timed path from c2p fall max", "timed path from c2p both max"), "unparsed line");
        fails(|text| text.replace("timed path from c2p fall min", "timed path from c2p fall"), "unparsed line");
        fails(|text| text.replace("timed path from c2p fall min", "timed path from c2p fall least"), "unparsed line");

        // Another path's start and end points are not those of this path.
        framed_fails(
            |text| text.replace("Startpoint: a (input port)", "Startpoint: c2p (input port)"),
            "unparsed line",
        );
        framed_fails(|text| text.replace("Endpoint: y (output port)", "Endpoint: p2c (output port)"), "unparsed line");
        framed_fails(
            |text| text.replace("timed path from a fall max", "timed path from c2p fall max"),
            "unparsed line",
        );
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
                let fall = text.find("timed path from c2p fall min").unwrap();
                format!("{}timed path from c2p fall min\nNo paths found.\n", &text[..fall])
            },
            "no path from c2p fall to p2c (min)",
        );
    }

    #[test]
    fn a_path_through_other_pins_or_edges_fails() {
        // The first path's report read as the second's passes through the wrong pins.
        let error = parse(&captured("out16ma_in.report.txt"), inout()).unwrap_err().to_string();
        assert!(error.contains("not c2p, io/c2p"), "{error}");

        let receiver = "               1.400000    0.000000    2.000000 ^ receiver/pad (sg13g2_IOPadIn)\n";
        fails(|text| text.replacen(receiver, "", 1), "through c2p, driver/c2p, driver/pad, receiver/p2c, p2c");
        fails(
            |text| text.replacen("^ receiver/p2c", "v receiver/p2c", 1),
            "receiver/p2c fall on the path from c2p rise max",
        );
        let early = text_after("timed path from c2p rise min");
        fails(
            |text| early(text, "^ receiver/p2c", "v receiver/p2c"),
            "receiver/p2c fall on the path from c2p rise min",
        );
        fails(
            |text| text.replacen("2.100000   data arrival time", "2.200000   data arrival time", 1),
            "ends at 2.1 ns",
        );

        // Past the inverter the edge must turn, and before it must not.
        framed_fails(
            |text| text.replacen("v inverter/Y", "^ inverter/Y", 1),
            "inverter/Y rise on the path from a rise max",
        );
        framed_fails(
            |text| text.replacen("^ inverter/A", "v inverter/A", 1),
            "inverter/A fall on the path from a rise max",
        );
    }

    #[test]
    fn figures_other_than_the_stated_ones_fail() {
        fails(|text| text.replacen("0.040000    0.100000", "0.040000    0.200000", 1), "with 0.2 ns, not 0.1 ns");
        fails(|text| text.replacen("5.200000    1.300000", "4.900000    1.300000", 1), "board with 4.9 pF");
        fails(|text| text.replacen("0.024000    0.090000", "0.048000    0.090000", 1), "p2c with 0.048 pF");

        framed_fails(|text| text.replacen("5.462263    3.428096", "5.200000    3.428096", 1), "board with 5.2 pF");
        framed_fails(|text| text.replacen("0.010000    0.026271", "0.024000    0.026271", 1), "y with 0.024 pF");
        framed_fails(
            |text| text.replacen("0.004511    0.100000", "0.004511    0.075000", 1),
            "drove a rise max with 0.075 ns",
        );

        // The early reports are held to the same figures.
        let early = text_after("timed path from a rise min");
        framed_fails(|text| early(text, "5.462263    3.428096", "5.200000    3.428096"), "board with 5.2 pF");

        // The report of the framed path at 5.25 pF does not pass for a larger board.
        let larger = Row { path: &PATHS[2], board_pf: 5.5, corners: &[] };
        let error = parse(&captured("out4ma_in.report.txt"), &larger).unwrap_err().to_string();
        assert!(error.contains("below 5.5 pF"), "{error}");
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
            let ports: Vec<&str> =
                [path.input].into_iter().chain(path.held_high.iter().copied()).chain([path.output]).collect();
            let header = format!("module {} ({});", path.name, ports.join(", "));
            assert!(text.starts_with(&header), "{}", path.name);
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

    fn arrivals(row: &'static Row, edge: Edge, sta: Option<f64>, spice: Option<f64>) -> Arrivals {
        Arrivals { corner: "typ".to_string(), row, edge, max: sta, min: sta, spice }
    }

    fn range(pad_slew: f64, driver_load: f64) -> Range {
        Range {
            corner: "typ".to_string(),
            row: framed(),
            edge: Edge::Rise,
            pad_slew,
            max_transition: 3.5,
            driver_load,
            max_capacitance: 10.0,
        }
    }

    #[test]
    fn a_row_outside_the_liberty_range_fails() {
        assert!(range(3.5, 10.0).misses().is_empty());
        let misses = range(3.5001, 10.0).misses();
        assert!(misses.len() == 1 && misses[0].contains("max_transition of 3.5 ns"), "{misses:?}");
        let misses = range(3.4, 10.0001).misses();
        assert!(misses.len() == 1 && misses[0].contains("max_capacitance of 10 pF"), "{misses:?}");
        assert_eq!(range(3.6, 10.5).misses().len(), 2);
        assert_eq!(range(f64::NAN, f64::NAN).misses().len(), 2);
    }

    #[test]
    fn the_report_lists_every_arrival_and_fails_on_what_was_not_timed() {
        let folder = std::env::temp_dir().join(format!("wholepad-paths-report-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let file = folder.join("timed-paths.md");
        let within = [
            Arrivals { min: Some(2.08), ..arrivals(pads(), Edge::Rise, Some(2.1), Some(2.0)) },
            arrivals(inout(), Edge::Fall, Some(2.9), Some(3.0)),
        ];

        report(&within, &[range(3.43, 5.36)], &[], &file).unwrap();
        let text = std::fs::read_to_string(&file).unwrap();
        assert!(text.contains("| typ | out16ma_in | 5 | rise | 2.0000 | 2.1000 | 5.00% | 2.0800 | 4.00% |"), "{text}");
        assert!(text.contains("| typ | inout30ma | 5 | fall | 3.0000 | 2.9000 | 3.33% | 2.9000 | 3.33% |"), "{text}");
        assert!(text.contains("The worst error is 5.00%, typ out16ma_in 5 pF c2p rise max."), "{text}");
        assert!(text.contains("| typ | out4ma_in | 5.25 | rise | 3.4300 | 3.5 | 5.3600 | 10 | yes |"), "{text}");

        // An early arrival past the bound fails where the late one holds.
        let early = [Arrivals { min: Some(1.7), ..within[0].clone() }];
        let error = report(&early, &[], &[], &file).unwrap_err().to_string();
        assert!(error.contains("typ out16ma_in 5 pF c2p rise min") && error.contains("15.00%"), "{error}");
        let text = std::fs::read_to_string(&file).unwrap();
        assert!(text.contains("| typ | out16ma_in | 5 | rise | 2.0000 | 2.1000 | 5.00% | 1.7000 | 15.00% |"), "{text}");

        let untimed = [Untimed {
            corner: "typ".to_string(),
            path: "inout30ma",
            board_pf: Some(5.0),
            reason: "x.lib holds no cell".to_string(),
        }];
        let error = report(&within, &[], &untimed, &file).unwrap_err().to_string();
        assert!(error.contains("typ inout30ma: x.lib holds no cell"), "{error}");
        let text = std::fs::read_to_string(&file).unwrap();
        assert!(text.contains("## Paths not timed") && text.contains("| typ | inout30ma | 5 | x.lib"), "{text}");

        // A row without an OpenSTA figure fails even when no reason came with it.
        let half = [within[0].clone(), arrivals(inout(), Edge::Rise, None, Some(2.0))];
        let error = report(&half, &[], &[], &file).unwrap_err().to_string();
        assert!(error.contains("2 of 4 arrivals lack a figure"), "{error}");
        assert!(
            std::fs::read_to_string(&file)
                .unwrap()
                .contains("| typ | inout30ma | 5 | rise | 2.0000 | none | none | none | none |")
        );
        let late_only = [Arrivals { min: None, ..within[0].clone() }];
        let error = report(&late_only, &[], &[], &file).unwrap_err().to_string();
        assert!(error.contains("1 of 2 arrivals lack a figure"), "{error}");

        // A row outside the range fails even within the bound.
        let error = report(&within, &[range(3.6, 5.36)], &[], &file).unwrap_err().to_string();
        assert!(error.contains("typ out4ma_in 5.25 pF a rise: OpenSTA's pad slew of 3.6 ns exceeds"), "{error}");
        assert!(std::fs::read_to_string(&file).unwrap().contains("| 10 | no |"));

        assert!(report(&[], &[], &[], &file).is_err());
        let over = [arrivals(pads(), Edge::Fall, Some(2.3), Some(2.0))];
        assert!(report(&over, &[], &[], &file).unwrap_err().to_string().contains("15.00%"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
