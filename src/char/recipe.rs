use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail, ensure};

use super::cells::Edge;
use super::cells::{CHARACTERISED, CellSpec, TimingType};
use super::decks::{
    ArcPoint, CROSSING, DisablePoint, PadEdge, PinCharge, Recipe, Settings, T_START, WINDOW_STOP, arc_figures,
    arc_label, crossing_delays, crossing_name, stop_time,
};
use super::driver_waveform::{self, DriverWaveform};
use super::grid;
use super::netlists::Netlist;
use super::paths::{self, PATHS, PathNetlists};
use crate::kit::{Corner, Kit};
use crate::spice::runner::{Deck, Runner};

/// Copied from the report of the last recipe study. The build characterises its cells at
/// these corners and at no other.
pub const ADOPTED: [(&str, Recipe); 6] = [
    ("fast_1p32V_3p6V_m40C", Recipe { max_step: 5e-12, autostop: true }),
    ("fast_1p65V_3p6V_m40C", Recipe { max_step: 5e-12, autostop: true }),
    ("slow_1p08V_3p0V_125C", Recipe { max_step: 5e-12, autostop: true }),
    ("slow_1p35V_3p0V_125C", Recipe { max_step: 5e-12, autostop: true }),
    ("typ_1p2V_3p3V_25C", Recipe { max_step: 5e-12, autostop: true }),
    ("typ_1p5V_3p3V_25C", Recipe { max_step: 5e-12, autostop: true }),
];

pub fn adopted(corner: &str) -> Option<Recipe> {
    ADOPTED.iter().find(|(name, _)| *name == corner).map(|(_, recipe)| *recipe)
}

pub fn corners() -> Vec<&'static str> {
    let mut corners: Vec<&str> = ADOPTED.iter().map(|(corner, _)| *corner).collect();
    corners.sort();
    corners
}

/// A figure may move from its reference by this share of the reference, and a time by
/// no less than the floor.
pub const SHIFT_PCT: f64 = 1.0;
pub const SHIFT_FLOOR_NS: f64 = 0.0004;

const fn candidate(max_step: f64, autostop: bool) -> Recipe {
    Recipe { max_step, autostop }
}

/// Under ngspice's default tolerances the largest step sets the error of a fast edge. In
/// this study's first run, steps of 50 and 100 ps moved the worst figure of every corner
/// (the fastest sg13g2_IOPadIn transition or the c2p charge) by 28 to 133 times its
/// allowance, so the list runs from 2 to 20 ps.
pub const CANDIDATES: [Recipe; 8] = [
    candidate(2e-12, false),
    candidate(2e-12, true),
    candidate(5e-12, false),
    candidate(5e-12, true),
    candidate(10e-12, false),
    candidate(10e-12, true),
    candidate(20e-12, false),
    candidate(20e-12, true),
];

pub fn label(recipe: &Recipe) -> String {
    format!("{}ps{}", recipe.max_step * 1e12, if recipe.autostop { "-autostop" } else { "" })
}

const REFERENCE: Settings<'static> = Settings { options: "", max_step: 1e-12, autostop: false };

/// The reference of a deck that a build ends at autostop ends there too. Every candidate's
/// autostop run gives the figures of its twin run on to the stop time, since both take the
/// same time points up to the last crossing. Run on to their stop time, two references of
/// sg13g2_IOPadInOut30mA at typ_1p2V_3p3V_25C failed with "Timestep too small" at the stop
/// time itself, and the same deck with its stop moved by 0.01 ps finished.
fn reference(item: &Item) -> Settings<'static> {
    Settings { autostop: item.is_arc(), ..REFERENCE }
}

/// Window decks only set stop times, which carry a margin of the crossing twice over, so
/// they run at 20 ps. At the reference's 1 ps a window up to WINDOW_STOP would state a
/// limit of two million points.
const WINDOW: Settings<'static> = Settings { options: "", max_step: 20e-12, autostop: true };

/// The options of signoff's own arcs decks, as the .option line of its sg13g2_IOPadIn
/// decks at both fast corners gives them, where abstol is 1e-9 times vdd.
const SIGNOFF_OPTIONS: &str = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15";

const SIGNOFF_CELL: &str = "sg13g2_IOPadOut4mA";

fn signoff_options(vdd: f64) -> String {
    format!("{SIGNOFF_OPTIONS} abstol={vdd}e-9")
}

/// signoff runs `tran T STOP 0 10T` with its print step T about a two-hundredth of the run
/// after its lead-in, so its largest step is a twentieth of that. Our comparison deck takes
/// the same share of its own run after T_START.
fn signoff_max_step(stop: f64) -> f64 {
    (stop - T_START) / 20.0
}

const REFERENCE_LABEL: &str = "reference";
const WINDOW_LABEL: &str = "window";
const SIGNOFF_LABEL: &str = "signoff-settings";

/// One deck of the fixed list at a corner.
#[derive(Clone, Copy, Debug)]
enum Item {
    /// A combinational or enable arc at its fastest or slowest grid point.
    Arc {
        cell: &'static CellSpec,
        arc: usize,
        edge: Edge,
        slowest: bool,
    },
    /// A disable arc at its first or last transition.
    Disable {
        cell: &'static CellSpec,
        arc: usize,
        edge: Edge,
        slowest: bool,
    },
    /// The pad's level before a disable edge.
    Driven {
        cell: &'static CellSpec,
        arc: usize,
        edge: Edge,
    },
    Charge {
        cell: &'static CellSpec,
        pin: &'static str,
        edge: Edge,
    },
    /// A timed path of the check, by its place in paths::PATHS, with its row at the corner
    /// that is `place` in order of board.
    Path {
        path: usize,
        place: usize,
        edge: Edge,
    },
    /// The driver's pad edge that drives every arc from a pad.
    Waveform {
        edge: Edge,
    },
}

impl Item {
    fn label(&self) -> String {
        let point = |slowest: bool| if slowest { "slowest" } else { "fastest" };
        match *self {
            Item::Arc { cell, arc, edge, slowest } | Item::Disable { cell, arc, edge, slowest } => {
                format!("{} {} {} {}", cell.name, arc_label(&cell.arcs[arc]), edge.name(), point(slowest))
            }
            Item::Driven { cell, arc, edge } => {
                format!("{} {} {} driven level", cell.name, arc_label(&cell.arcs[arc]), edge.name())
            }
            Item::Charge { cell, pin, edge } => format!("{} {} charge {}", cell.name, pin, edge.name()),
            Item::Path { path, place, edge } => match path_boards(path).get(place) {
                Some(board) => format!("timed path {} {board} pF {}", PATHS[path].name, edge.name()),
                None => format!("timed path {} {}", PATHS[path].name, edge.name()),
            },
            Item::Waveform { edge } => format!("{} driver waveform {}", driver_waveform::DRIVER, edge.name()),
        }
    }

    /// The kind of deck, as the report groups them.
    fn kind(&self) -> &'static str {
        match self {
            Item::Arc { cell, arc, .. } => match cell.arcs[*arc].timing_type {
                TimingType::ThreeStateEnable => "enable",
                _ => "arc",
            },
            Item::Disable { .. } => "disable",
            Item::Driven { .. } => "driven level",
            Item::Charge { .. } => "pin charge",
            Item::Path { .. } => "timed path",
            Item::Waveform { .. } => "driver waveform",
        }
    }

    /// Whether a build ends the deck at autostop under an autostop recipe.
    fn is_arc(&self) -> bool {
        matches!(self, Item::Arc { .. } | Item::Disable { .. } | Item::Path { .. })
    }

    /// The arc's slowest point, whose window deck sets this deck's stop time.
    fn window(&self) -> Option<Item> {
        match *self {
            Item::Arc { cell, arc, edge, .. } => Some(Item::Arc { cell, arc, edge, slowest: true }),
            Item::Disable { cell, arc, edge, .. } => Some(Item::Disable { cell, arc, edge, slowest: true }),
            _ => None,
        }
    }

    fn has_window(&self) -> bool {
        matches!(self, Item::Arc { slowest: true, .. } | Item::Disable { slowest: true, .. })
    }

    /// The deck whose run gives a disable deck its driven level.
    fn driven(&self) -> Option<Item> {
        match *self {
            Item::Disable { cell, arc, edge, .. } => Some(Item::Driven { cell, arc, edge }),
            _ => None,
        }
    }

    fn is_signoff_deck(&self) -> bool {
        matches!(self, Item::Arc { cell, arc: 0, edge: Edge::Fall, slowest: true } if cell.name == SIGNOFF_CELL)
    }

    fn figures(&self) -> Vec<String> {
        let names: &[&str] = match self {
            Item::Arc { .. } | Item::Disable { .. } => &["delay", "transition"],
            Item::Driven { .. } => &["v_driven"],
            Item::Charge { .. } => &["capacitance"],
            Item::Path { .. } => &["arrival"],
            Item::Waveform { .. } => {
                return (0..driver_waveform::SHARES.len()).map(crossing_name).collect();
            }
        };
        names.iter().map(|name| name.to_string()).collect()
    }

    /// An arc from a pad takes the driver waveform of its input edge.
    fn waveform(&self) -> Option<Item> {
        match *self {
            Item::Arc { cell, arc, edge, .. } if cell.from_pad(arc) => {
                Some(Item::Waveform { edge: cell.arcs[arc].input_edge(edge) })
            }
            _ => None,
        }
    }
}

/// The kinds of deck in the order the report lists them.
const KINDS: [&str; 7] = ["arc", "enable", "disable", "driven level", "pin charge", "timed path", "driver waveform"];

/// The boards of a path with several rows at each corner. paths::ROWS is a constant, and
/// its test holds each such path to the same boards at every corner.
fn path_boards(path: usize) -> Vec<f64> {
    paths::boards(&PATHS[path]).expect("each timed path has the same boards at every corner")
}

fn items() -> Vec<Item> {
    let mut list = Vec::new();
    for cell in &CHARACTERISED {
        for (arc, spec) in cell.arcs.iter().enumerate() {
            for edge in [Edge::Rise, Edge::Fall] {
                if spec.timing_type == TimingType::ThreeStateDisable {
                    list.push(Item::Driven { cell, arc, edge });
                }
                for slowest in [false, true] {
                    list.push(match spec.timing_type {
                        TimingType::ThreeStateDisable => Item::Disable { cell, arc, edge, slowest },
                        _ => Item::Arc { cell, arc, edge, slowest },
                    });
                }
            }
        }
        for pin in cell.pins.iter().filter(|pin| pin.charge.is_some()) {
            for edge in [Edge::Rise, Edge::Fall] {
                list.push(Item::Charge { cell, pin: pin.name, edge });
            }
        }
    }
    for path in 0..PATHS.len() {
        let places = path_boards(path).len().max(1);
        for place in 0..places {
            for edge in [Edge::Rise, Edge::Fall] {
                list.push(Item::Path { path, place, edge });
            }
        }
    }
    list.extend([Edge::Rise, Edge::Fall].map(|edge| Item::Waveform { edge }));
    list
}

/// An autostop candidate differs from its settled twin in arc decks alone, so the other
/// decks run only under settled candidates.
fn settings(item: &Item) -> Vec<(String, Settings<'static>)> {
    let mut list = vec![(REFERENCE_LABEL.to_string(), reference(item))];
    for recipe in CANDIDATES.iter().filter(|recipe| item.is_arc() || !recipe.autostop) {
        list.push((label(recipe), recipe.arcs()));
    }
    list
}

/// The settings whose driven level a disable deck under `label` takes: a build runs its
/// driven decks on to their stop time. An arc from a pad takes its driver waveform from
/// the same settings.
fn driven_label(label: &str) -> String {
    match CANDIDATES.iter().find(|recipe| self::label(recipe) == label) {
        Some(recipe) => self::label(&recipe.settled_twin()),
        None => REFERENCE_LABEL.to_string(),
    }
}

/// Figures in ns and pF, and the last crossing in seconds.
#[derive(Clone, Debug, PartialEq)]
struct Finished {
    figures: BTreeMap<String, f64>,
    points: usize,
    cpu_s: f64,
}

/// Corner, settings and deck.
type Key = (String, String, String);

type Results = BTreeMap<Key, Result<Finished, String>>;

fn key(corner: &str, settings: &str, item: &Item) -> Key {
    (corner.to_string(), settings.to_string(), item.label())
}

struct Study<'a> {
    root: &'a Path,
    netlists: &'a BTreeMap<String, Netlist>,
    /// The netlists that the timed paths run on.
    paths: PathNetlists,
}

impl Study<'_> {
    fn netlist(&self, cell: &CellSpec) -> Result<&Netlist> {
        self.netlists.get(cell.name).ok_or_else(|| anyhow!("no netlist for {}", cell.name))
    }

    /// The arc's first grid point, or its last.
    fn end(&self, cell: &CellSpec, arc: usize, slowest: bool) -> Result<(f64, f64)> {
        let grid = grid::read(self.root, cell, &cell.arcs[arc])?;
        Ok(if slowest { grid.slowest() } else { grid.fastest() })
    }

    fn point<'c>(
        &self,
        corner: &'c Corner,
        cell: &'c CellSpec,
        arc: usize,
        edge: Edge,
        slowest: bool,
        waveform: Option<&'c DriverWaveform>,
    ) -> Result<ArcPoint<'c>> {
        let (slew, load) = self.end(cell, arc, slowest)?;
        ensure!(
            waveform.is_some() == cell.from_pad(arc),
            "{} {} takes a driver waveform exactly where it starts at a pad",
            cell.name,
            arc_label(&cell.arcs[arc])
        );
        Ok(ArcPoint { corner, cell, arc: &cell.arcs[arc], edge, slew, load, waveform })
    }

    fn disable_point<'c>(
        &self,
        corner: &'c Corner,
        cell: &'c CellSpec,
        arc: usize,
        edge: Edge,
        slowest: bool,
    ) -> Result<DisablePoint<'c>> {
        let (slew, _) = self.end(cell, arc, slowest)?;
        Ok(DisablePoint { corner, cell, arc: &cell.arcs[arc], edge, slew })
    }

    fn ramp(&self, corner: &Corner, item: &Item) -> Result<f64> {
        match *item {
            Item::Arc { cell, arc, edge, slowest } => Ok(self.point(corner, cell, arc, edge, slowest, None)?.ramp()),
            _ => bail!("{} has no arc ramp", item.label()),
        }
    }

    /// An arc deck stops at the time that its window's crossing sets, and a disable deck
    /// moves from the level that its driven deck found. An arc from a pad takes `waveform`.
    #[allow(clippy::too_many_arguments)]
    fn deck(
        &self,
        corner: &Corner,
        item: &Item,
        label: &str,
        settings: &Settings,
        window: Option<f64>,
        driven: Option<f64>,
        waveform: Option<&DriverWaveform>,
    ) -> Result<Deck> {
        let prefix = format!("recipe/{label}");
        match *item {
            Item::Arc { cell, arc, edge, slowest } => {
                let point = self.point(corner, cell, arc, edge, slowest, waveform)?;
                let netlist = self.netlist(cell)?;
                let stop = match window {
                    Some(last_crossing) => stop_time(last_crossing, point.ramp()),
                    None => WINDOW_STOP,
                };
                point.deck(&prefix, &netlist.ports, &netlist.path, settings, stop)
            }
            Item::Disable { cell, arc, edge, slowest } => {
                let point = self.disable_point(corner, cell, arc, edge, slowest)?;
                let netlist = self.netlist(cell)?;
                let stop = match window {
                    Some(last_crossing) => stop_time(last_crossing, point.ramp()),
                    None => WINDOW_STOP,
                };
                let driven = driven.with_context(|| format!("{} has no driven level", item.label()))?;
                point.deck(&prefix, &netlist.ports, &netlist.path, settings, stop, driven)
            }
            Item::Driven { cell, arc, edge } => {
                let point = self.disable_point(corner, cell, arc, edge, true)?;
                let netlist = self.netlist(cell)?;
                point.driven_deck(&prefix, &netlist.ports, &netlist.path, settings)
            }
            Item::Charge { cell, pin, edge } => {
                let (slew, load) = grid::charge_point(self.root, cell, pin)?;
                let charge = PinCharge { corner, cell, pin, edge, slew, load };
                let netlist = self.netlist(cell)?;
                charge.deck(&prefix, &netlist.ports, &netlist.path, settings)
            }
            Item::Path { path, place, edge } => {
                let rows = paths::rows_at(&PATHS[path], &corner.name)?;
                let row = rows.get(place).with_context(|| format!("{} has no row {place}", PATHS[path].name))?;
                paths::deck(corner, row, edge, &self.paths, settings, &prefix)
            }
            Item::Waveform { edge } => {
                let (cell, (slew, load)) = grid::waveform_point(self.root)?;
                let netlist = self.netlist(cell)?;
                PadEdge { corner, cell, edge, slew, load }.deck(&prefix, &netlist.ports, &netlist.path, settings)
            }
        }
    }

    fn figures(&self, corner: &Corner, item: &Item, outcome: &crate::spice::runner::Outcome) -> Result<Finished> {
        let mut figures = BTreeMap::new();
        match *item {
            Item::Arc { edge, .. } | Item::Disable { edge, .. } => {
                let arc = arc_figures(outcome, edge, corner)?;
                figures.insert("delay".to_string(), arc.delay);
                figures.insert("transition".to_string(), arc.transition);
                figures.insert("last_crossing".to_string(), arc.last_crossing);
            }
            Item::Driven { .. } => {
                let level = outcome.figures.get("v_driven").copied().filter(|value| value.is_finite());
                figures.insert("v_driven".to_string(), level.context("the run gave no driven level")?);
            }
            Item::Charge { cell, pin, edge } => {
                let (slew, load) = grid::charge_point(self.root, cell, pin)?;
                let charge = PinCharge { corner, cell, pin, edge, slew, load };
                figures.insert("capacitance".to_string(), charge.capacitance(outcome)?);
            }
            Item::Path { path, .. } => {
                figures.insert("arrival".to_string(), paths::spice_arrival(outcome, &PATHS[path])?);
            }
            Item::Waveform { edge } => {
                let (cell, (slew, load)) = grid::waveform_point(self.root)?;
                PadEdge { corner, cell, edge, slew, load }.waveform(outcome)?;
                figures.extend(crossing_delays(outcome)?);
            }
        }
        Ok(Finished { figures, points: outcome.points, cpu_s: outcome.cpu_s })
    }

    fn run(&self, runner: &Runner, batch: Vec<(Key, &Corner, Item, Deck)>, label: &str, results: &mut Results) {
        let decks: Vec<Deck> = batch.iter().map(|entry| entry.3.clone()).collect();
        let outcomes = runner.run_all(&decks, label);
        for ((key, corner, item, _), outcome) in batch.into_iter().zip(outcomes) {
            let finished =
                outcome.and_then(|outcome| self.figures(corner, &item, &outcome)).map_err(|error| format!("{error:#}"));
            results.insert(key, finished);
        }
    }
}

/// The driver waveform that an arc deck under `label` takes, from the crossings of the
/// waveform run under the same label. Only an arc from a pad takes one.
fn waveform(results: &Results, corner: &Corner, label: &str, item: &Item) -> Result<Option<DriverWaveform>, String> {
    let Some(source @ Item::Waveform { edge }) = item.waveform() else { return Ok(None) };
    let key = key(&corner.name, label, &source);
    let crossings = (0..driver_waveform::SHARES.len())
        .map(|k| found(results, &key, &crossing_name(k)))
        .collect::<Result<Vec<f64>, String>>()?;
    DriverWaveform::from_crossings(corner, edge, &driver_waveform::SHARES, &crossings)
        .map(Some)
        .map_err(|error| format!("{error:#}"))
}

/// What a run found, or why it has none.
fn found(results: &Results, key: &Key, figure: &str) -> Result<f64, String> {
    match results.get(key) {
        Some(Ok(run)) => run.figures.get(figure).copied().ok_or_else(|| format!("its {} run gave no {figure}", key.1)),
        Some(Err(_)) => Err(format!("its {} {} run did not finish", key.1, key.2)),
        None => Err(format!("its {} {} run was not made", key.1, key.2)),
    }
}

pub fn study(
    kit: &Kit,
    runner: &Runner,
    root: &Path,
    netlists: &BTreeMap<String, Netlist>,
    repaired: &Path,
    outcome_file: &Path,
    report: &Path,
) -> Result<()> {
    if !items().iter().any(Item::is_signoff_deck) {
        bail!("{SIGNOFF_CELL} is not built, so no deck compares with signoff's settings");
    }
    let study = Study { root, netlists, paths: PathNetlists::read(kit, repaired)? };
    let mut results = Results::new();

    // Driver waveforms under every settings
    let mut batch = Vec::new();
    for corner in &kit.corners {
        for item in items().into_iter().filter(|item| matches!(item, Item::Waveform { .. })) {
            for (label, settings) in settings(&item) {
                let deck = study.deck(corner, &item, &label, &settings, None, None, None)?;
                batch.push((key(&corner.name, &label, &item), corner, item, deck));
            }
        }
    }
    study.run(runner, batch, "driver waveforms", &mut results);

    // Windows of the arcs, from the reference's driver waveform, and driven levels under
    // every settings
    let mut batch = Vec::new();
    for corner in &kit.corners {
        for item in items() {
            if matches!(item, Item::Arc { slowest: true, .. }) {
                let window = key(&corner.name, WINDOW_LABEL, &item);
                match waveform(&results, corner, REFERENCE_LABEL, &item) {
                    Ok(shape) => {
                        let deck = study.deck(corner, &item, WINDOW_LABEL, &WINDOW, None, None, shape.as_ref())?;
                        batch.push((window, corner, item, deck));
                    }
                    Err(error) => {
                        results.insert(window, Err(format!("it has no driver waveform, since {error}")));
                    }
                }
            }
            if matches!(item, Item::Driven { .. }) {
                for (label, settings) in settings(&item) {
                    let deck = study.deck(corner, &item, &label, &settings, None, None, None)?;
                    batch.push((key(&corner.name, &label, &item), corner, item, deck));
                }
            }
        }
    }
    study.run(runner, batch, "windows", &mut results);

    // Windows of the disable arcs, from the reference's driven level
    let mut batch = Vec::new();
    for corner in &kit.corners {
        for item in items().into_iter().filter(|item| matches!(item, Item::Disable { slowest: true, .. })) {
            let driven = key(&corner.name, REFERENCE_LABEL, &item.driven().unwrap());
            let deck = found(&results, &driven, "v_driven").and_then(|level| {
                study
                    .deck(corner, &item, WINDOW_LABEL, &WINDOW, None, Some(level), None)
                    .map_err(|error| format!("{error:#}"))
            });
            let window = key(&corner.name, WINDOW_LABEL, &item);
            match deck {
                Ok(deck) => batch.push((window, corner, item, deck)),
                Err(error) => {
                    results.insert(window, Err(error));
                }
            }
        }
    }
    study.run(runner, batch, "windows", &mut results);

    // Reference, candidates and signoff's settings, the long reference runs first
    let mut batch = Vec::new();
    for corner in &kit.corners {
        let options = signoff_options(corner.vdd);
        let later = |item: &Item| !matches!(item, Item::Driven { .. } | Item::Waveform { .. });
        for item in items().into_iter().filter(later) {
            let window = match item.window() {
                None => Ok(None),
                Some(window) => found(&results, &key(&corner.name, WINDOW_LABEL, &window), "last_crossing").map(Some),
            };
            let window = match window {
                Ok(window) => window,
                Err(error) => {
                    let signoff = item.is_signoff_deck().then(|| SIGNOFF_LABEL.to_string());
                    for label in settings(&item).into_iter().map(|(label, _)| label).chain(signoff) {
                        let failure = format!("it has no stop time, since {error}");
                        results.insert(key(&corner.name, &label, &item), Err(failure));
                    }
                    continue;
                }
            };
            for (label, settings) in settings(&item) {
                let driven = match item.driven() {
                    None => None,
                    Some(driven) => {
                        match found(&results, &key(&corner.name, &driven_label(&label), &driven), "v_driven") {
                            Ok(level) => Some(level),
                            Err(error) => {
                                let failure = format!("it has no driven level, since {error}");
                                results.insert(key(&corner.name, &label, &item), Err(failure));
                                continue;
                            }
                        }
                    }
                };
                let shape = match waveform(&results, corner, &driven_label(&label), &item) {
                    Ok(shape) => shape,
                    Err(error) => {
                        let failure = format!("it has no driver waveform, since {error}");
                        results.insert(key(&corner.name, &label, &item), Err(failure));
                        continue;
                    }
                };
                let deck = study.deck(corner, &item, &label, &settings, window, driven, shape.as_ref())?;
                batch.push((key(&corner.name, &label, &item), corner, item, deck));
            }
            if let (true, Some(last_crossing)) = (item.is_signoff_deck(), window) {
                let stop = stop_time(last_crossing, study.ramp(corner, &item)?);
                let settings = Settings { options: &options, max_step: signoff_max_step(stop), autostop: false };
                let deck = study.deck(corner, &item, SIGNOFF_LABEL, &settings, window, None, None)?;
                batch.push((key(&corner.name, SIGNOFF_LABEL, &item), corner, item, deck));
            }
        }
    }
    batch.sort_by_key(|(key, ..)| key.1 != REFERENCE_LABEL);
    study.run(runner, batch, "recipe", &mut results);

    std::fs::write(outcome_file, save(&results)).with_context(|| format!("cannot write {}", outcome_file.display()))?;
    std::fs::write(report, write_report(kit, &results)?)
        .with_context(|| format!("cannot write {}", report.display()))?;
    Ok(())
}

pub fn report_again(kit: &Kit, outcomes: &Path, report: &Path) -> Result<()> {
    let text = std::fs::read_to_string(outcomes).with_context(|| format!("cannot read {}", outcomes.display()))?;
    let results = load(&text)?;
    for corner in &kit.corners {
        for item in items() {
            let labels = settings(&item).into_iter().map(|(label, _)| label);
            let window = item.has_window().then(|| WINDOW_LABEL.to_string());

            let signoff = item.is_signoff_deck().then(|| SIGNOFF_LABEL.to_string());
            for label in labels.chain(window).chain(signoff) {
                let key = key(&corner.name, &label, &item);
                if !results.contains_key(&key) {
                    bail!("{} holds no outcome for {} {} {}", outcomes.display(), key.0, key.1, key.2);
                }
            }
        }
    }
    std::fs::write(report, write_report(kit, &results)?).with_context(|| format!("cannot write {}", report.display()))
}

fn save(results: &Results) -> String {
    let mut text = String::new();
    for ((corner, settings, item), outcome) in results {
        let tail = match outcome {
            Ok(run) => {
                let figures: Vec<String> =
                    run.figures.iter().map(|(name, value)| format!("{name}={value:e}")).collect();
                format!("ok\tpoints={} cpu_s={:.3} {}", run.points, run.cpu_s, figures.join(" "))
            }
            Err(error) => format!("failed\t{}", error.replace(['\t', '\n'], " ")),
        };
        text.push_str(&format!("{corner}\t{settings}\t{item}\t{tail}\n"));
    }
    text
}

fn load(text: &str) -> Result<Results> {
    let mut results = Results::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split('\t').collect();
        let [corner, settings, item, state, tail] = fields[..] else {
            bail!("unparsed outcome line {line:?}");
        };
        let outcome = match state {
            "ok" => {
                let mut figures = BTreeMap::new();
                let (mut points, mut cpu_s) = (None, None);
                for word in tail.split_whitespace() {
                    let (name, value) = word.split_once('=').with_context(|| format!("unparsed field {word:?}"))?;
                    let value: f64 = value.parse().with_context(|| format!("unparsed value {word:?}"))?;
                    if !value.is_finite() {
                        bail!("{word:?} is not a number");
                    }
                    match name {
                        "points" => points = Some(value as usize),
                        "cpu_s" => cpu_s = Some(value),
                        _ => {
                            if figures.insert(name.to_string(), value).is_some() {
                                bail!("{name} given twice in {line:?}");
                            }
                        }
                    }
                }
                let (Some(points), Some(cpu_s)) = (points, cpu_s) else {
                    bail!("outcome line without points or cpu_s: {line:?}");
                };
                if figures.is_empty() {
                    bail!("outcome line without figures: {line:?}");
                }
                Ok(Finished { figures, points, cpu_s })
            }
            "failed" => Err(tail.to_string()),
            other => bail!("unknown state {other:?} in {line:?}"),
        };
        let key = (corner.to_string(), settings.to_string(), item.to_string());
        if results.insert(key, outcome).is_some() {
            bail!("outcome given twice: {line:?}");
        }
    }
    Ok(results)
}

/// In per cent of the figure's allowance.
fn shift(name: &str, value: f64, reference: f64) -> Result<f64> {
    if !value.is_finite() || !reference.is_finite() {
        bail!("{name} of {value} against {reference} is not a number");
    }
    let share = SHIFT_PCT / 100.0 * reference.abs();
    let time = matches!(name, "delay" | "transition" | "arrival") || name.starts_with(CROSSING);
    let allowance = if time { share.max(SHIFT_FLOOR_NS) } else { share };
    let shift = (value - reference).abs() / allowance * 100.0;
    if shift.is_nan() {
        bail!("{name} of {value} against {reference} has no allowance");
    }
    Ok(shift)
}

/// The first of equal shifts wins.
fn worst(shifts: impl IntoIterator<Item = (f64, String)>) -> Option<(f64, String)> {
    shifts.into_iter().fold(None, |worst, (shift, figure)| match worst {
        Some((top, _)) if top >= shift => worst,
        _ => Some((shift, figure)),
    })
}

#[derive(Debug)]
struct Judgement {
    decks: usize,
    finished: usize,
    /// Settled twins of arc decks are judged but add no CPU, since a build never runs them.
    cpu_s: f64,
    worst: Option<(f64, String)>,
    /// The worst shift of each kind of deck.
    kinds: BTreeMap<&'static str, (f64, String)>,
    unjudged: Vec<String>,
}

impl Judgement {
    fn adopted(&self) -> bool {
        self.decks > 0
            && self.finished == self.decks
            && self.unjudged.is_empty()
            && self.worst.as_ref().is_some_and(|(shift, _)| *shift <= 100.0)
    }
}

/// The flag marks the runs that a build makes, whose CPU counts. The others are settled
/// twins.
fn entries(candidate: &Recipe) -> Vec<(String, Item, bool)> {
    let own = label(candidate);
    let settled = label(&candidate.settled_twin());
    let mut list = Vec::new();
    for item in items() {
        if item.is_arc() {
            list.push((own.clone(), item, true));
        }
        list.push((settled.clone(), item, !item.is_arc()));
    }
    list
}

fn judge(results: &Results, corner: &str, candidate: &Recipe) -> Judgement {
    let list = entries(candidate);
    let mut judgement = Judgement {
        decks: list.len(),
        finished: 0,
        cpu_s: 0.0,
        worst: None,
        kinds: BTreeMap::new(),
        unjudged: Vec::new(),
    };
    let mut shifts = Vec::new();
    for (label, item, counts) in &list {
        let Some(Ok(run)) = results.get(&key(corner, label, item)) else { continue };
        judgement.finished += 1;
        if *counts {
            judgement.cpu_s += run.cpu_s;
        }
        let reference = results.get(&key(corner, REFERENCE_LABEL, item));
        let suffix = if item.is_arc() && !counts { " settled" } else { "" };
        for (name, value) in run.figures.iter().filter(|(name, _)| *name != "last_crossing") {
            let figure = format!("{}{suffix} {name}", item.label());
            let Some(Ok(reference)) = reference else {
                judgement.unjudged.push(format!("{figure}: the reference run did not finish"));
                continue;
            };
            let Some(reference) = reference.figures.get(name) else {
                judgement.unjudged.push(format!("{figure}: the reference run has no {name}"));
                continue;
            };
            match shift(name, *value, *reference) {
                Ok(shift) => shifts.push((item.kind(), shift, figure)),
                Err(error) => judgement.unjudged.push(format!("{figure}: {error}")),
            }
        }
    }
    for kind in KINDS {
        let own = shifts.iter().filter(|(owner, ..)| *owner == kind).map(|(_, shift, figure)| (*shift, figure.clone()));
        if let Some(found) = worst(own) {
            judgement.kinds.insert(kind, found);
        }
    }
    judgement.worst = worst(shifts.into_iter().map(|(_, shift, figure)| (shift, figure)));
    judgement
}

/// Among adopted candidates least CPU wins, and the smaller step on a tie.
fn choose(judged: &[(Recipe, Judgement)]) -> Option<Recipe> {
    judged
        .iter()
        .filter(|(_, judgement)| judgement.adopted())
        .min_by(|a, b| a.1.cpu_s.total_cmp(&b.1.cpu_s).then(a.0.max_step.total_cmp(&b.0.max_step)))
        .map(|(recipe, _)| *recipe)
}

fn write_report(kit: &Kit, results: &Results) -> Result<String> {
    let list = items();
    let arcs = list.iter().filter(|item| item.is_arc()).count();
    let charges = list.len() - arcs;
    let mut out = String::new();
    writeln!(out, "# Deck recipe study\n")?;
    writeln!(
        out,
        "This report is generated by `cargo run --release -- recipe` (src/char/recipe.rs). Do not edit it by hand.\n"
    )?;
    let counts: Vec<String> = KINDS
        .iter()
        .map(|kind| format!("{} {kind} decks", list.iter().filter(|item| item.kind() == *kind).count()))
        .collect();
    writeln!(
        out,
        "A recipe sets the largest time step of our decks and whether an arc deck may end at autostop once its \
         last crossing is measured. Our decks set no simulator option and simulate the repaired antenna diode. At \
         each corner the fixed list holds every kind of deck that the library and our checks run on it: {}. Arc, \
         enable and disable decks run both edges at the fastest and slowest grid points of every arc of the six \
         pads, a disable deck at the first and last transition. The driven-level decks find the pad's level \
         before each disable edge, the pin-charge decks measure every pin capacitance that the library writes, \
         the timed-path decks are those of our timed-path check at the corner, on the whole repaired netlist \
         and, for a path with stdcells, the kit's stdcell netlist, and the driver-waveform decks measure the pad \
         edge of {} that drives every arc from a pad, whose figures are the times at which it crosses each share \
         of its swing after c2p's threshold and which end at autostop under every candidate. A candidate \
         runs each arc, enable, disable and timed-path deck at its own settings and once more on to its stop time \
         without autostop, so its list holds {} decks. An arc, enable or disable deck stops at its own ramp plus \
         twice the time from the input's start to the last output crossing of a window deck, which is the arc's \
         slowest point run to autostop at a {} ps largest step. A disable deck takes the driven level that its \
         own settings give run on to the stop time, and its window the reference's. An arc deck from a pad \
         takes the driver waveform that its own settings give, and its window the reference's.\n",
        counts.join(", "),
        driver_waveform::DRIVER,
        2 * arcs + charges,
        WINDOW.max_step * 1e12
    )?;
    let (equal, pairs) = twins(results);
    writeln!(
        out,
        "The reference of every figure is the same deck with ngspice's default tolerances and a {} ps largest \
         step (build/runs/recipe/reference/). It ends at autostop where a build does, and runs on to its stop \
         time elsewhere. Of the {pairs} figures that both a candidate's autostop run and its twin run on to the \
         stop time gave in this study, {equal} are equal to the last printed digit. A shift is given in per cent of its \
         allowance, which is {SHIFT_PCT}% of the reference and no less than {} ps for a time. A candidate is \
         adopted at a corner when every deck of its list finishes and no shift exceeds 100%, and the corner takes \
         the adopted candidate of least CPU, the smaller step on a tie. CPU is that of the runs that a build and \
         our checks make, the arc, enable, disable and timed-path decks at the candidate's own settings, the \
         driver-waveform decks to autostop and the others on to their stop time.\n",
        REFERENCE.max_step * 1e12,
        SHIFT_FLOOR_NS * 1000.0
    )?;

    writeln!(out, "## Candidates\n")?;
    writeln!(out, "| candidate | largest time step (ps) | arc decks end at autostop |\n|---|---|---|")?;
    for recipe in &CANDIDATES {
        writeln!(
            out,
            "| {} | {} | {} |",
            label(recipe),
            recipe.max_step * 1e12,
            if recipe.autostop { "yes" } else { "no" }
        )?;
    }
    writeln!(out)?;

    writeln!(out, "## References\n")?;
    writeln!(
        out,
        "Each figure's reference from the {} ps run of its deck, in ns, pF or V.\n",
        REFERENCE.max_step * 1e12
    )?;
    let names: Vec<&str> = kit.corners.iter().map(|corner| corner.name.as_str()).collect();
    writeln!(out, "| deck | figure | {} |", names.join(" | "))?;
    writeln!(out, "|---|---|{}", "---|".repeat(names.len()))?;
    for item in &list {
        for figure in item.figures() {
            let values: Vec<String> = names
                .iter()
                .map(|corner| match results.get(&key(corner, REFERENCE_LABEL, item)) {
                    Some(Ok(run)) => {
                        run.figures.get(figure.as_str()).map_or("missing".to_string(), |value| format!("{value:.5}"))
                    }
                    Some(Err(_)) => "failed".to_string(),
                    None => "not run".to_string(),
                })
                .collect();
            writeln!(out, "| {} | {figure} | {} |", item.label(), values.join(" | "))?;
        }
    }
    writeln!(out)?;

    writeln!(out, "## Results\n")?;
    writeln!(
        out,
        "| corner | candidate | finished | CPU s | worst shift (% of allowance) | worst figure | adopted |\n|---|---|---|---|---|---|---|"
    )?;
    let mut chosen = Vec::new();
    for corner in &kit.corners {
        let judged: Vec<(Recipe, Judgement)> =
            CANDIDATES.iter().map(|recipe| (*recipe, judge(results, &corner.name, recipe))).collect();
        for (recipe, judgement) in &judged {
            let (shift, figure) = match &judgement.worst {
                Some((shift, figure)) => (format!("{shift:.1}"), figure.clone()),
                None => ("none".to_string(), String::new()),
            };
            let shift = match judgement.unjudged.len() {
                0 => shift,
                count => format!("{shift}, {count} figures without a reference"),
            };
            writeln!(
                out,
                "| {} | {} | {} of {} | {:.1} | {shift} | {figure} | {} |",
                corner.name,
                label(recipe),
                judgement.finished,
                judgement.decks,
                judgement.cpu_s,
                if judgement.adopted() { "yes" } else { "no" }
            )?;
        }
        chosen.push((corner, choose(&judged), judged));
    }
    writeln!(out)?;

    // Failures, one line per corner, settings and way of ending
    let mut endings: BTreeMap<(String, String, String), usize> = BTreeMap::new();
    for ((corner, settings, _), outcome) in results {
        if let Err(error) = outcome {
            *endings.entry((corner.clone(), settings.clone(), ending(error))).or_default() += 1;
        }
    }
    if !endings.is_empty() {
        writeln!(out, "### Runs that did not finish\n")?;
        writeln!(out, "| corner | settings | runs | how they ended |\n|---|---|---|---|")?;
        for ((corner, settings, how), count) in &endings {
            writeln!(out, "| {corner} | {settings} | {count} | {how} |")?;
        }
        writeln!(out)?;
    }

    writeln!(out, "## Deck kinds\n")?;
    writeln!(
        out,
        "The worst shift of each kind of deck under the candidate that its corner adopted, in per cent of the \
         allowance, and the figure that made it.\n"
    )?;
    writeln!(out, "| kind | decks a corner | corner | candidate | worst shift (% of allowance) | worst figure |")?;
    writeln!(out, "|---|---|---|---|---|---|")?;
    for kind in KINDS {
        let decks = list.iter().filter(|item| item.kind() == kind).count();
        for (corner, recipe, judged) in &chosen {
            let found = recipe.and_then(|recipe| {
                judged.iter().find(|(other, _)| *other == recipe).and_then(|(_, judgement)| judgement.kinds.get(kind))
            });
            let (candidate, shift, figure) = match (recipe, found) {
                (Some(recipe), Some((shift, figure))) => (label(recipe), format!("{shift:.1}"), figure.clone()),
                (Some(recipe), None) => (label(recipe), "not judged".to_string(), String::new()),
                (None, _) => ("none adopted".to_string(), String::new(), String::new()),
            };
            writeln!(out, "| {kind} | {decks} | {} | {candidate} | {shift} | {figure} |", corner.name)?;
        }
    }
    writeln!(out)?;

    writeln!(out, "## signoff's settings\n")?;
    let signoff_item = list.iter().find(|item| item.is_signoff_deck()).context("no deck compares with signoff")?;
    writeln!(
        out,
        "signoff's own arcs decks (signoff 1.6c, sg13g2_IOPadIn at both fast corners) set `.option \
         {SIGNOFF_OPTIONS}` with abstol at 1e-9 times vdd, and run `tran T STOP 0 10T` with the print step T about a \
         two-hundredth of the run after a 40 ps lead-in. At each corner the deck {} runs once with those options, \
         abstol taken by the same rule, a largest step of a twentieth of its run after our {} ns lead-in and no \
         autostop (build/runs/recipe/{SIGNOFF_LABEL}/). Its figures are compared with our run of the same deck \
         under the corner's adopted candidate, or under the reference where none was adopted.\n",
        signoff_item.label(),
        T_START * 1e9
    )?;
    writeln!(
        out,
        "| corner | our run | our delay (ns) | delay with signoff's settings (ns) | difference | our transition (ns) | transition with signoff's settings (ns) | difference |\n|---|---|---|---|---|---|---|---|"
    )?;
    for (corner, recipe, _) in &chosen {
        let ours = recipe.map(|recipe| label(&recipe)).unwrap_or_else(|| REFERENCE_LABEL.to_string());
        let run = |settings: &str| match results.get(&key(&corner.name, settings, signoff_item)) {
            Some(Ok(run)) => Some(run.figures.clone()),
            _ => None,
        };
        match (run(&ours), run(SIGNOFF_LABEL)) {
            (Some(ours_figures), Some(theirs)) => {
                let cell = |name: &str| {
                    let (a, b) = (ours_figures[name], theirs[name]);
                    format!("{a:.5} | {b:.5} | {:+.3}%", (b - a) / a * 100.0)
                };
                writeln!(out, "| {} | {ours} | {} | {} |", corner.name, cell("delay"), cell("transition"))?;
            }
            (ours_figures, _) => {
                let missing = if ours_figures.is_none() { "our run" } else { "the run with signoff's settings" };
                writeln!(out, "| {} | {ours} | {missing} did not finish | | | | | |", corner.name)?;
            }
        }
    }
    writeln!(out)?;

    writeln!(out, "## Outcome\n")?;
    writeln!(
        out,
        "| corner | adopted candidate | largest time step (ps) | arc decks end at autostop | CPU s |\n|---|---|---|---|---|"
    )?;
    for (corner, recipe, judged) in &chosen {
        match recipe {
            Some(recipe) => {
                let cpu_s = judged
                    .iter()
                    .find(|(other, _)| other == recipe)
                    .map(|(_, judgement)| judgement.cpu_s)
                    .unwrap_or(f64::NAN);
                writeln!(
                    out,
                    "| {} | {} | {} | {} | {cpu_s:.1} |",
                    corner.name,
                    label(recipe),
                    recipe.max_step * 1e12,
                    if recipe.autostop { "yes" } else { "no" }
                )?
            }
            None => writeln!(out, "| {} | none | | | |", corner.name)?,
        }
    }
    let adopted = chosen.iter().filter(|(_, recipe, _)| recipe.is_some()).count();
    writeln!(
        out,
        "\nEvery built cell is built at the {adopted} corners with an adopted candidate, each with its own. A corner \
         without one is not built and stands in signoff/pending."
    )?;

    let finished: Vec<&Finished> = results.values().filter_map(|outcome| outcome.as_ref().ok()).collect();
    let failed = results.len() - finished.len();
    writeln!(
        out,
        "\nThe study made {} runs in {:.0} s of ngspice CPU{}.",
        results.len(),
        finished.iter().map(|run| run.cpu_s).sum::<f64>(),
        if failed > 0 { format!(", not counting the {failed} runs that did not finish") } else { String::new() }
    )?;
    Ok(out)
}

/// How many figures of autostop runs equal those of their settled twins, of how many
/// that both gave.
fn twins(results: &Results) -> (usize, usize) {
    let (mut equal, mut pairs) = (0, 0);
    for ((corner, settings, item), outcome) in results {
        let Some(recipe) = CANDIDATES.iter().find(|recipe| recipe.autostop && label(recipe) == *settings) else {
            continue;
        };
        let twin = (corner.clone(), label(&recipe.settled_twin()), item.clone());
        let (Ok(own), Some(Ok(twin))) = (outcome, results.get(&twin)) else { continue };
        for (name, value) in own.figures.iter().filter(|(name, _)| *name != "last_crossing") {
            if let Some(other) = twin.figures.get(name) {
                pairs += 1;
                if other == value {
                    equal += 1;
                }
            }
        }
    }
    (equal, pairs)
}

/// Drops the figures that differ from run to run, so that like failures group.
fn ending(error: &str) -> String {
    if let Some(at) = error.find("trouble with node") {
        let node = error[at..].split('"').find(|part| part.contains('.') || part.contains('#')).unwrap_or("");
        let node = node.trim_matches(|c| c == '\\' || c == '"');
        return format!("timestep too small at {node}");
    }
    if error.contains("halted past") {
        return "halted at the point limit".to_string();
    }
    if error.contains("no stop time") {
        return "not run, its window deck did not finish".to_string();
    }
    error.split(": ").last().unwrap_or(error).replace('|', "/").trim().to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    const CORNER: &str = "typ_1p2V_3p3V_25C";

    fn finished(figures: &[(&str, f64)], cpu_s: f64) -> Result<Finished, String> {
        let figures = figures.iter().map(|(name, value)| (name.to_string(), *value)).collect();
        Ok(Finished { figures, points: 1000, cpu_s })
    }

    /// Every run that candidate needs finishes with the reference's figures.
    fn all_finished(candidate: &Recipe) -> Results {
        let mut results = Results::new();
        let mut labels: Vec<String> = entries(candidate).into_iter().map(|(label, ..)| label).collect();
        labels.push(REFERENCE_LABEL.to_string());
        for item in items() {
            let figures: &[(&str, f64)] =
                if item.is_arc() { &[("delay", 2.0), ("transition", 1.0)] } else { &[("capacitance", 3.0)] };
            for label in &labels {
                results.insert(key(CORNER, label, &item), finished(figures, 1.0));
            }
        }
        results
    }

    #[test]
    fn worst_in_either_order() {
        let small = (40.0, "delay".to_string());
        let large = (90.0, "transition".to_string());
        assert_eq!(worst([small.clone(), large.clone()]), Some(large.clone()));
        assert_eq!(worst([large.clone(), small]), Some(large));
        assert_eq!(worst([]), None);
    }

    #[test]
    fn a_shift_on_the_allowance_passes() {
        // 1% of 100 ns is 1 ns
        assert_eq!(shift("delay", 101.0, 100.0).unwrap(), 100.0);
        assert!(shift("delay", 101.0001, 100.0).unwrap() > 100.0);
        assert_eq!(shift("capacitance", 99.0, 100.0).unwrap(), 100.0);
        assert!(shift("capacitance", 98.9999, 100.0).unwrap() > 100.0);

        // A time near zero takes the 0.4 ps floor
        assert_eq!(shift("delay", SHIFT_FLOOR_NS, 0.0).unwrap(), 100.0);
        assert!(shift("delay", SHIFT_FLOOR_NS * 1.0001, 0.0).unwrap() > 100.0);
        assert_eq!(shift("transition", 0.0, -SHIFT_FLOOR_NS).unwrap(), 100.0);
    }

    #[test]
    fn a_figure_without_allowance_or_number_fails() {
        assert!(shift("capacitance", 0.0, 0.0).is_err());
        assert!(shift("delay", f64::NAN, 1.0).is_err());
        assert!(shift("delay", 1.0, f64::INFINITY).is_err());
    }

    #[test]
    fn adoption_needs_every_deck() {
        let candidate = CANDIDATES[3];
        let mut results = all_finished(&candidate);
        let judgement = judge(&results, CORNER, &candidate);
        assert!(judgement.adopted(), "{judgement:?}");
        assert_eq!(judgement.finished, judgement.decks);

        let item = items()[0];
        results.insert(key(CORNER, &label(&candidate.settled_twin()), &item), Err("halted".to_string()));
        let judgement = judge(&results, CORNER, &candidate);
        assert_eq!(judgement.finished + 1, judgement.decks);
        assert!(!judgement.adopted());
    }

    #[test]
    fn a_missing_run_or_reference_is_not_adopted() {
        let candidate = CANDIDATES[0];
        let item = items()[1];
        let mut results = all_finished(&candidate);
        results.remove(&key(CORNER, &label(&candidate), &item));
        assert!(!judge(&results, CORNER, &candidate).adopted());

        let mut results = all_finished(&candidate);
        results.insert(key(CORNER, REFERENCE_LABEL, &item), Err("halted".to_string()));
        let judgement = judge(&results, CORNER, &candidate);
        // Delay and transition, of the deck and of its settled twin
        assert_eq!(judgement.unjudged.len(), 4);
        assert!(!judgement.adopted());
    }

    #[test]
    fn a_shift_past_the_allowance_is_not_adopted() {
        let candidate = CANDIDATES[1];
        let mut results = all_finished(&candidate);
        let item = items()[2];
        results.insert(key(CORNER, &label(&candidate), &item), finished(&[("delay", 2.03), ("transition", 1.0)], 1.0));
        let judgement = judge(&results, CORNER, &candidate);
        let (shift, figure) = judgement.worst.clone().unwrap();
        assert!((shift - 150.0).abs() < 1e-6, "{shift}");
        assert_eq!(figure, format!("{} delay", item.label()));
        assert!(!judgement.adopted());
    }

    #[test]
    fn autostop_candidates_count_their_own_arc_decks() {
        let candidate = CANDIDATES[1];
        assert!(candidate.autostop);
        let list = entries(&candidate);
        let arcs = items().iter().filter(|item| item.is_arc()).count();
        assert_eq!(list.len(), items().len() + arcs);
        let counted: Vec<&(String, Item, bool)> = list.iter().filter(|(_, _, counts)| *counts).collect();
        assert_eq!(counted.len(), items().len());
        for (own, item, _) in counted {
            let expected = if item.is_arc() { "2ps-autostop" } else { "2ps" };
            assert_eq!(own, expected);
        }
    }

    #[test]
    fn the_cheapest_adopted_in_either_order() {
        let judgement = |cpu_s: f64, adopted: bool| Judgement {
            decks: 1,
            finished: 1,
            cpu_s,
            worst: Some((if adopted { 50.0 } else { 150.0 }, "delay".to_string())),
            kinds: BTreeMap::new(),
            unjudged: Vec::new(),
        };
        let (fine, coarse, coarser) = (CANDIDATES[0], CANDIDATES[4], CANDIDATES[6]);
        let judged =
            [(fine, judgement(30.0, true)), (coarse, judgement(20.0, true)), (coarser, judgement(10.0, false))];
        assert_eq!(choose(&judged), Some(coarse));
        let [a, b, c] = judged;
        assert_eq!(choose(&[c, b, a]), Some(coarse));

        let tied = [(coarse, judgement(20.0, true)), (fine, judgement(20.0, true))];
        assert_eq!(choose(&tied), Some(fine));
        let [a, b] = tied;
        assert_eq!(choose(&[b, a]), Some(fine));

        assert_eq!(choose(&[(coarser, judgement(10.0, false))]), None);
    }

    #[test]
    fn the_list_holds_every_deck_kind_of_the_library() {
        let list = items();
        let labels: Vec<String> = list.iter().map(Item::label).collect();
        for cell in &CHARACTERISED {
            for spec in cell.arcs {
                for edge in ["rise", "fall"] {
                    for point in ["fastest", "slowest"] {
                        let wanted = format!("{} {} {edge} {point}", cell.name, arc_label(spec));
                        assert!(labels.contains(&wanted), "{wanted}");
                    }
                    if spec.timing_type == TimingType::ThreeStateDisable {
                        let wanted = format!("{} {} {edge} driven level", cell.name, arc_label(spec));
                        assert!(labels.contains(&wanted), "{wanted}");
                    }
                }
            }
            for pin in cell.pins.iter().filter(|pin| pin.charge.is_some()) {
                assert!(labels.contains(&format!("{} {} charge rise", cell.name, pin.name)), "{}", pin.name);
            }
        }
        for kind in KINDS {
            assert!(list.iter().any(|item| item.kind() == kind), "{kind}");
        }
        // Both edges of five paths with one row at each corner and of three with four boards.
        assert_eq!(list.iter().filter(|item| item.kind() == "timed path").count(), 2 * (5 + 3 * 4));
        for board in ["1", "3", "5", "8"] {
            assert!(labels.contains(&format!("timed path triout16ma_inout30ma {board} pF fall")), "{board}");
        }
        assert!(labels.contains(&"timed path out4ma_in rise".to_string()));
    }

    #[test]
    fn every_timed_path_has_its_row_at_every_adopted_corner() {
        for corner in corners() {
            for path in &PATHS {
                let rows = paths::rows_at(path, corner).unwrap();
                let places = items()
                    .iter()
                    .filter(|item| matches!(item, Item::Path { path: place, edge: Edge::Rise, .. } if PATHS[*place].name == path.name))
                    .count();
                assert_eq!(rows.len(), places, "{} at {corner}", path.name);
            }
        }
    }

    #[test]
    fn disable_decks_take_the_driven_level_of_settled_runs() {
        assert_eq!(driven_label("5ps-autostop"), "5ps");
        assert_eq!(driven_label("5ps"), "5ps");
        assert_eq!(driven_label(REFERENCE_LABEL), REFERENCE_LABEL);
        assert_eq!(driven_label(SIGNOFF_LABEL), REFERENCE_LABEL);
    }

    #[test]
    fn only_times_take_the_floor() {
        assert_eq!(shift("arrival", SHIFT_FLOOR_NS, 0.0).unwrap(), 100.0);
        assert!(shift("v_driven", 0.010102, 0.01).unwrap() > 100.0);
        assert!(shift("v_driven", 0.010098, 0.01).unwrap() < 100.0);
    }

    #[test]
    fn autostop_runs_are_compared_with_their_twins() {
        let item = "a deck".to_string();
        let run = |settings: &str, delay: f64| {
            (
                (CORNER.to_string(), settings.to_string(), item.clone()),
                finished(&[("delay", delay), ("last_crossing", 1.0)], 1.0),
            )
        };
        let results: Results = [run("5ps-autostop", 1.0), run("5ps", 1.0), run("2ps-autostop", 1.0), run("2ps", 1.5)]
            .into_iter()
            .collect();
        assert_eq!(twins(&results), (1, 2));
        let mut results = results;
        results.insert((CORNER.to_string(), "2ps".to_string(), item), Err("halted".to_string()));
        assert_eq!(twins(&results), (1, 1));
    }

    #[test]
    fn references_end_where_a_build_ends() {
        for item in items() {
            assert_eq!(reference(&item).autostop, item.is_arc(), "{}", item.label());
            assert_eq!(reference(&item).max_step, 1e-12);
        }
    }

    #[test]
    fn signoff_settings_follow_its_decks() {
        assert_eq!(signoff_options(1.65), format!("{SIGNOFF_OPTIONS} abstol=1.65e-9"));
        assert_eq!(signoff_max_step(T_START + 20e-9), 1e-9);
    }

    #[test]
    fn outcomes_read_back() {
        let mut results = Results::new();
        let key = |item: &str| (CORNER.to_string(), "20ps".to_string(), item.to_string());
        results.insert(key("a deck"), finished(&[("delay", 1.25), ("transition", 0.5)], 0.25));
        results.insert(key("another deck"), Err("halted past the deck's limit".to_string()));
        let again = load(&save(&results)).unwrap();
        assert_eq!(again, results);
    }

    #[test]
    fn garbled_outcomes_fail() {
        assert!(load("typ\t20ps\ta deck\tok\tpoints=1 delay=1\n").is_err());
        assert!(load("typ\t20ps\ta deck\tok\tpoints=1 cpu_s=1\n").is_err());
        assert!(load("typ\t20ps\ta deck\tmaybe\tpoints=1 cpu_s=1\n").is_err());
        assert!(load("typ\t20ps\ta deck\tok\tpoints=1 cpu_s=1 delay=x\n").is_err());
        assert!(load("typ\t20ps\ta deck\tok\tpoints=1 cpu_s=1 delay=NaN\n").is_err());
        assert!(load("typ\t20ps\ta deck\tok\tpoints=1 cpu_s=1 delay=1 delay=2\n").is_err());
        assert!(load("typ\t20ps\ta deck\n").is_err());
        let line = "typ\t20ps\ta deck\tfailed\tstalled\n";
        assert!(load(&format!("{line}{line}")).is_err());
    }

    #[test]
    fn endings_group_failures() {
        let stall = r#"run failed: ngspice reported "doAnalyses: TRAN:  Timestep too small; time = 2.4e-09, timestep = 1.25e-24: trouble with node \"d.xdut.xnclamp.xdgate.d1#internal\"""#;
        assert_eq!(ending(stall), "timestep too small at d.xdut.xnclamp.xdgate.d1#internal");
        assert_eq!(
            ending("x: wholepad: halted past the deck's limit of 12000 accepted points, at time 1e-9"),
            "halted at the point limit"
        );
    }
}
