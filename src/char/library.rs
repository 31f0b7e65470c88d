use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Result, anyhow, bail, ensure};

use super::cells::Edge;
use super::cells::{CHARACTERISED, CellSpec, TimingType};
use super::decks::{
    ArcFigures, ArcPoint, DISABLE_FIXTURE, DISABLE_MOVE, DisablePoint, PadEdge, PinCharge, Recipe, WINDOW_STOP,
    arc_figures, stop_time,
};
use super::driver_waveform::{self, DriverWaveform, DriverWaveforms};
use super::grid::{self, Grid};
use super::model::{Cell, DriverWaveformTable, Library, Pin, Timing};
use super::netlists::Netlist;
use crate::kit::{Corner, Kit, lef};
use crate::pending::{PENDING_FILE, Pending};
use crate::spice::runner::{Deck, Outcome, Runner};
use crate::table::Table;

pub struct Built {
    pub corner: String,
    pub library: Option<Library>,
    pub cells: Vec<String>,
    pub failures: Vec<Failure>,
    pub runs: usize,
    pub cpu_s: f64,
}

impl Built {
    pub fn new(corner: &str) -> Built {
        Built {
            corner: corner.to_string(),
            library: None,
            cells: Vec::new(),
            failures: Vec::new(),
            runs: 0,
            cpu_s: 0.0,
        }
    }
}

/// A cell left out of a corner's library, with the first reason it failed for.
#[derive(Clone, Debug, PartialEq)]
pub struct Failure {
    pub cell: String,
    pub corner: String,
    pub reason: String,
}

impl std::fmt::Display for Failure {
    fn fmt(&self, out: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(out, "{} at {}: {}", self.cell, self.corner, self.reason)
    }
}

pub fn liberty_path(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(format!("wholepad_sg13g2_io_{corner}.lib"))
}

/// What a deck of a corner's batches measures.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Key {
    /// An arc's slowest point run to autostop, by arc index and output edge.
    Window(usize, Edge),
    /// The pad's level before a disable edge.
    Driven(usize, Edge),
    /// One point of the arc's grid, in Grid::points order, or one transition of a disable arc.
    Point(usize, Edge, usize),
    Charge(&'static str, Edge),
}

/// Decks of many cells run as one batch, so that every worker has work.
#[derive(Default)]
struct Batch {
    jobs: Vec<(&'static str, Key)>,
    decks: Vec<Deck>,
}

impl Batch {
    fn push(&mut self, cell: &'static str, key: Key, deck: Deck) {
        self.jobs.push((cell, key));
        self.decks.push(deck);
    }
}

type Outcomes = BTreeMap<(&'static str, Key), Outcome>;

/// The first reason each cell failed for; a failed cell is left out of the library.
type Failed = BTreeMap<&'static str, String>;

fn fail(failed: &mut Failed, cell: &'static str, error: anyhow::Error) {
    failed.entry(cell).or_insert_with(|| format!("{error:#}"));
}

/// One point of one arc edge, run with the load outside the cell.
#[derive(Clone, Copy, Debug)]
pub struct Probe {
    pub cell: &'static CellSpec,
    pub arc: usize,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
}

/// One edge of one arc at one corner, with the decks that the build runs for it.
#[derive(Clone, Copy)]
pub struct ArcEdge<'a> {
    pub corner: &'a Corner,
    pub cell: &'static CellSpec,
    pub arc: usize,
    pub edge: Edge,
    pub netlist: &'a Netlist,
    pub recipe: Recipe,
    /// The corner's driver waveforms, which an arc from a pad needs.
    pub waveforms: Option<&'a DriverWaveforms>,
}

impl ArcEdge<'_> {
    pub fn disables(&self) -> bool {
        self.cell.arcs[self.arc].timing_type == TimingType::ThreeStateDisable
    }

    fn arc_point(&self, (slew, load): (f64, f64)) -> Result<ArcPoint<'_>> {
        let arc = &self.cell.arcs[self.arc];
        let waveform = match (self.cell.from_pad(self.arc), self.waveforms) {
            (false, _) => None,
            (true, Some(waveforms)) => Some(waveforms.edge(arc.input_edge(self.edge))),
            (true, None) => bail!("{} {} needs the corner's driver waveforms", self.cell.name, arc.input),
        };
        Ok(ArcPoint { corner: self.corner, cell: self.cell, arc, edge: self.edge, slew, load, waveform })
    }

    fn disable_point(&self, slew: f64) -> DisablePoint<'_> {
        DisablePoint { corner: self.corner, cell: self.cell, arc: &self.cell.arcs[self.arc], edge: self.edge, slew }
    }

    /// The deck that finds the pad's level before a disable edge.
    pub fn driven_deck(&self) -> Result<Deck> {
        let netlist = self.netlist;
        self.disable_point(0.0).driven_deck("driven", &netlist.ports, &netlist.path, &self.recipe.settled())
    }

    /// The grid's slowest point run to autostop. Its last crossing sets the stop time of
    /// every other deck of the arc edge. A disable deck needs its driven level.
    pub fn window_deck(&self, grid: &Grid, driven: Option<f64>) -> Result<Deck> {
        let (netlist, settings) = (self.netlist, self.recipe.window());
        match (self.disables(), driven) {
            (false, _) => {
                self.arc_point(grid.slowest())?.deck("window", &netlist.ports, &netlist.path, &settings, WINDOW_STOP)
            }
            (true, Some(driven)) => self.disable_point(grid.slowest().0).deck(
                "window",
                &netlist.ports,
                &netlist.path,
                &settings,
                WINDOW_STOP,
                driven,
            ),
            (true, None) => bail!("a disable deck needs the pad's driven level"),
        }
    }

    /// One point of the arc edge. A disable deck takes the transition alone.
    pub fn point_deck(&self, prefix: &str, point: (f64, f64), last_crossing: f64, driven: Option<f64>) -> Result<Deck> {
        let (netlist, settings) = (self.netlist, self.recipe.arcs());
        match (self.disables(), driven) {
            (false, _) => {
                let point = self.arc_point(point)?;
                let stop = stop_time(last_crossing, point.ramp());
                point.deck(prefix, &netlist.ports, &netlist.path, &settings, stop)
            }
            (true, Some(driven)) => {
                let point = self.disable_point(point.0);
                let stop = stop_time(last_crossing, point.ramp());
                point.deck(prefix, &netlist.ports, &netlist.path, &settings, stop, driven)
            }
            (true, None) => bail!("a disable deck needs the pad's driven level"),
        }
    }
}

pub struct Plan<'a> {
    pub kit: &'a Kit,
    pub runner: &'a Runner,
    pub root: &'a Path,
    pub build: &'a Path,
    pub netlists: &'a BTreeMap<String, Netlist>,
    pub recipes: &'a [(&'a str, Recipe)],
}

impl Plan<'_> {
    pub fn recipe(&self, corner: &Corner) -> Result<Recipe> {
        self.recipes
            .iter()
            .find(|(name, _)| *name == corner.name)
            .map(|(_, recipe)| *recipe)
            .ok_or_else(|| anyhow!("no deck recipe is adopted at {}", corner.name))
    }

    /// The decks of a corner's rising and falling pad edge.
    fn pad_edges<'c>(&self, corner: &'c Corner) -> Result<Vec<(PadEdge<'c>, Deck)>> {
        let (cell, (slew, load)) = grid::waveform_point(self.root)?;
        let recipe = self.recipe(corner)?;
        let netlist = self.netlists.get(cell.name).ok_or_else(|| anyhow!("no netlist for {}", cell.name))?;
        [Edge::Rise, Edge::Fall]
            .into_iter()
            .map(|edge| {
                let run = PadEdge { corner, cell, edge, slew, load };
                let deck = run.deck("waveforms", &netlist.ports, &netlist.path, &recipe.window())?;
                Ok((run, deck))
            })
            .collect()
    }

    /// Measures the driver waveforms of every corner in one batch. A corner whose runs
    /// fail keeps the reason.
    pub fn driver_waveforms(&self, corners: &[&Corner]) -> BTreeMap<String, Result<DriverWaveforms, String>> {
        let mut found = BTreeMap::new();
        let mut runs = Vec::new();
        let mut decks = Vec::new();
        for corner in corners {
            match self.pad_edges(corner) {
                Ok(pairs) => {
                    let (edges, pair): (Vec<PadEdge>, Vec<Deck>) = pairs.into_iter().unzip();
                    runs.push((*corner, edges));
                    decks.extend(pair);
                }
                Err(error) => {
                    found.insert(corner.name.clone(), Err(format!("{error:#}")));
                }
            }
        }
        let mut outcomes = self.runner.run_all(&decks, "driver waveforms").into_iter();
        for (corner, edges) in runs {
            let mut measured = edges.iter().map(|run| -> Result<DriverWaveform> {
                let outcome = outcomes.next().expect("one outcome for each deck")?;
                run.waveform(&outcome)
            });
            let waveforms = match (measured.next().unwrap(), measured.next().unwrap()) {
                (Ok(rise), Ok(fall)) => Ok(DriverWaveforms { rise, fall }),
                (Err(error), _) | (_, Err(error)) => Err(format!("the driver waveform of {}: {error:#}", corner.name)),
            };
            found.insert(corner.name.clone(), waveforms);
        }
        found
    }

    pub fn corner(
        &self,
        corner: &Corner,
        cells: &[&'static CellSpec],
        waveforms: &Result<DriverWaveforms, String>,
    ) -> Result<Built> {
        let recipe = self.recipe(corner)?;
        let mut built = Built::new(&corner.name);
        let mut failed = Failed::new();
        let mut outcomes = Outcomes::new();

        // Cells with an arc from a pad need the driver waveforms.
        if let Err(reason) = waveforms {
            for cell in cells.iter().filter(|cell| cell.has_arc_from_pad()) {
                fail(&mut failed, cell.name, anyhow!("{reason}"));
            }
        }
        let waveforms = waveforms.as_ref().ok();

        // Grids and netlists
        let mut grids: BTreeMap<(&str, usize), Grid> = BTreeMap::new();
        for cell in cells {
            if !self.netlists.contains_key(cell.name) {
                fail(&mut failed, cell.name, anyhow!("no netlist for {}", cell.name));
            }
            for (index, arc) in cell.arcs.iter().enumerate() {
                match grid::read(self.root, cell, arc) {
                    Ok(grid) => {
                        grids.insert((cell.name, index), grid);
                    }
                    Err(error) => fail(&mut failed, cell.name, error),
                }
            }
        }
        let live =
            |failed: &Failed| cells.iter().copied().filter(|cell| !failed.contains_key(cell.name)).collect::<Vec<_>>();

        // Windows, driven levels and pin charges
        let mut batch = Batch::default();
        for cell in live(&failed) {
            let netlist = &self.netlists[cell.name];
            for index in 0..cell.arcs.len() {
                let grid = &grids[&(cell.name, index)];
                for edge in [Edge::Rise, Edge::Fall] {
                    let run = ArcEdge { corner, cell, arc: index, edge, netlist, recipe, waveforms };
                    let deck = if run.disables() {
                        run.driven_deck().map(|deck| (Key::Driven(index, edge), deck))
                    } else {
                        run.window_deck(grid, None).map(|deck| (Key::Window(index, edge), deck))
                    };
                    match deck {
                        Ok((key, deck)) => batch.push(cell.name, key, deck),
                        Err(error) => fail(&mut failed, cell.name, error),
                    }
                }
            }
            for pin in cell.pins.iter().filter(|pin| pin.charge.is_some()) {
                let point = grid::charge_point(self.root, cell, pin.name);
                for edge in [Edge::Rise, Edge::Fall] {
                    let deck = point.as_ref().map_err(|error| anyhow!("{error:#}")).and_then(|&(slew, load)| {
                        let charge = PinCharge { corner, cell, pin: pin.name, edge, slew, load };
                        charge.deck("charge", &netlist.ports, &netlist.path, &recipe.settled())
                    });
                    match deck {
                        Ok(deck) => batch.push(cell.name, Key::Charge(pin.name, edge), deck),
                        Err(error) => fail(&mut failed, cell.name, error),
                    }
                }
            }
        }
        self.run_batch(batch, "windows", &mut built, &mut failed, &mut outcomes);

        // Grid points, and the windows of disable arcs
        let mut batch = Batch::default();
        for cell in live(&failed) {
            let netlist = &self.netlists[cell.name];
            for index in 0..cell.arcs.len() {
                let grid = &grids[&(cell.name, index)];
                for edge in [Edge::Rise, Edge::Fall] {
                    let run = ArcEdge { corner, cell, arc: index, edge, netlist, recipe, waveforms };
                    let decks = if run.disables() {
                        figure(&outcomes, cell.name, Key::Driven(index, edge), "v_driven")
                            .and_then(|driven| run.window_deck(grid, Some(driven)))
                            .map(|deck| vec![(Key::Window(index, edge), deck)])
                    } else {
                        window_crossing(&outcomes, cell.name, Key::Window(index, edge), edge, corner).and_then(
                            |last_crossing| {
                                grid.points()
                                    .into_iter()
                                    .enumerate()
                                    .map(|(i, point)| {
                                        let deck = run.point_deck("arcs", point, last_crossing, None)?;
                                        Ok((Key::Point(index, edge, i), deck))
                                    })
                                    .collect::<Result<Vec<_>>>()
                            },
                        )
                    };
                    match decks {
                        Ok(decks) => decks.into_iter().for_each(|(key, deck)| batch.push(cell.name, key, deck)),
                        Err(error) => fail(&mut failed, cell.name, error),
                    }
                }
            }
        }
        self.run_batch(batch, "arcs", &mut built, &mut failed, &mut outcomes);

        // Disable arcs at each transition
        let mut batch = Batch::default();
        for cell in live(&failed) {
            let netlist = &self.netlists[cell.name];
            for (index, _) in
                cell.arcs.iter().enumerate().filter(|(_, arc)| arc.timing_type == TimingType::ThreeStateDisable)
            {
                let grid = &grids[&(cell.name, index)];
                for edge in [Edge::Rise, Edge::Fall] {
                    let run = ArcEdge { corner, cell, arc: index, edge, netlist, recipe, waveforms };
                    let decks = figure(&outcomes, cell.name, Key::Driven(index, edge), "v_driven").and_then(|driven| {
                        let last_crossing =
                            window_crossing(&outcomes, cell.name, Key::Window(index, edge), edge, corner)?;
                        grid.index_1
                            .iter()
                            .enumerate()
                            .map(|(i, &slew)| {
                                let deck = run.point_deck("arcs", (slew, 0.0), last_crossing, Some(driven))?;
                                Ok((Key::Point(index, edge, i), deck))
                            })
                            .collect::<Result<Vec<_>>>()
                    });
                    match decks {
                        Ok(decks) => decks.into_iter().for_each(|(key, deck)| batch.push(cell.name, key, deck)),
                        Err(error) => fail(&mut failed, cell.name, error),
                    }
                }
            }
        }
        self.run_batch(batch, "disable", &mut built, &mut failed, &mut outcomes);

        // Liberty cells
        let mut written = Vec::new();
        for cell in live(&failed) {
            match self.liberty_cell(corner, cell, &grids, &outcomes) {
                Ok(liberty) => {
                    written.push(liberty);
                    built.cells.push(cell.name.to_string());
                }
                Err(error) => fail(&mut failed, cell.name, error),
            }
        }
        for (cell, error) in &failed {
            built.failures.push(Failure { cell: cell.to_string(), corner: corner.name.clone(), reason: error.clone() });
        }

        if !written.is_empty() {
            let held: Vec<&'static CellSpec> =
                cells.iter().copied().filter(|cell| written.iter().any(|written| written.name == cell.name)).collect();
            built.library = Some(Library {
                name: format!("wholepad_sg13g2_io_{}", corner.name),
                comment: comment(corner, recipe, cells),
                header: corner.header.clone(),
                driver_waveforms: waveform_tables(corner, &held, &grids, waveforms)?,
                cells: written,
            });
        }
        Ok(built)
    }

    fn run_batch(&self, batch: Batch, label: &str, built: &mut Built, failed: &mut Failed, outcomes: &mut Outcomes) {
        for ((cell, key), outcome) in batch.jobs.into_iter().zip(self.runner.run_all(&batch.decks, label)) {
            match outcome {
                Ok(outcome) => {
                    built.runs += 1;
                    if !outcome.cached {
                        built.cpu_s += outcome.cpu_s;
                    }
                    outcomes.insert((cell, key), outcome);
                }
                Err(error) => fail(failed, cell, error),
            }
        }
    }

    fn run(&self, decks: &[Deck], label: &str, built: &mut Built) -> Result<Vec<crate::spice::runner::Outcome>> {
        let mut outcomes = Vec::new();
        let mut first_error = None;
        for outcome in self.runner.run_all(decks, label) {
            match outcome {
                Ok(outcome) => {
                    built.runs += 1;
                    if !outcome.cached {
                        built.cpu_s += outcome.cpu_s;
                    }
                    outcomes.push(outcome);
                }
                Err(error) => {
                    first_error.get_or_insert(error);
                }
            }
        }
        match first_error {
            Some(error) => Err(error),
            None => Ok(outcomes),
        }
    }

    /// Runs each probe as the build runs a grid point of its arc, with the stop time that
    /// the arc's window gives. The windows run as one batch, and then the probes.
    pub fn probe(&self, corner: &Corner, probes: &[Probe], prefix: &str) -> Result<Vec<ArcFigures>> {
        let recipe = self.recipe(corner)?;
        let mut built = Built::new(&corner.name);
        let mut runs = Vec::new();
        let mut windows = Vec::new();
        for probe in probes {
            let netlist = self
                .netlists
                .get(probe.cell.name)
                .ok_or_else(|| anyhow!("no netlist is prepared for {}", probe.cell.name))?;
            let grid = grid::read(self.root, probe.cell, &probe.cell.arcs[probe.arc])?;
            let run = ArcEdge {
                corner,
                cell: probe.cell,
                arc: probe.arc,
                edge: probe.edge,
                netlist,
                recipe,
                waveforms: None,
            };
            windows.push(run.window_deck(&grid, None)?);
            runs.push(run);
        }
        let windows = self.run(&windows, "window", &mut built)?;
        let mut decks = Vec::new();
        for ((run, window), probe) in runs.iter().zip(&windows).zip(probes) {
            let last_crossing = arc_figures(window, probe.edge, corner)?.last_crossing;
            decks.push(run.point_deck(prefix, (probe.slew, probe.load), last_crossing, None)?);
        }
        let outcomes = self.run(&decks, prefix, &mut built)?;
        outcomes.iter().zip(probes).map(|(outcome, probe)| arc_figures(outcome, probe.edge, corner)).collect()
    }

    fn liberty_cell(
        &self,
        corner: &Corner,
        cell: &'static CellSpec,
        grids: &BTreeMap<(&str, usize), Grid>,
        outcomes: &Outcomes,
    ) -> Result<Cell> {
        let area = lef::area(&self.kit.lef, cell.name)?;
        let outcome = |key: Key| outcomes.get(&(cell.name, key)).ok_or_else(|| anyhow!("no run for {key:?}"));
        let mut pins = Vec::new();
        for spec in cell.pins {
            let mut timings = Vec::new();
            let mut max_capacitance: Option<f64> = None;
            for (index, arc) in cell.arcs.iter().enumerate().filter(|(_, arc)| arc.output == spec.name) {
                let grid = &grids[&(cell.name, index)];
                let runs = match arc.timing_type {
                    TimingType::ThreeStateDisable => grid.index_1.len(),
                    _ => grid.points().len(),
                };
                let figures = |edge: Edge| -> Result<Vec<ArcFigures>> {
                    (0..runs).map(|i| arc_figures(outcome(Key::Point(index, edge, i))?, edge, corner)).collect()
                };
                let (rise, fall) = (figures(Edge::Rise)?, figures(Edge::Fall)?);
                // Disable figures do not depend on the load by their definition.
                let tabulate = |figures: &[ArcFigures], pick: fn(&ArcFigures) -> f64| -> Result<Table> {
                    match arc.timing_type {
                        TimingType::ThreeStateDisable => grid.tabulate_transitions(figures, pick),
                        _ => grid.tabulate(figures, pick),
                    }
                };
                let timing = Timing {
                    related_pin: arc.input.to_string(),
                    timing_sense: arc.timing_sense.liberty().to_string(),
                    timing_type: arc.timing_type.liberty().to_string(),
                    cell_rise: tabulate(&rise, |figures| figures.delay)?,
                    cell_fall: tabulate(&fall, |figures| figures.delay)?,
                    rise_transition: tabulate(&rise, |figures| figures.transition)?,
                    fall_transition: tabulate(&fall, |figures| figures.transition)?,
                };
                timings.push(timing);
                let last = *grid.index_2.last().unwrap();
                max_capacitance = Some(max_capacitance.map_or(last, |max| max.min(last)));
            }
            disable_transitions(&mut timings)?;
            let max_transition = cell
                .arcs
                .iter()
                .enumerate()
                .filter(|(_, arc)| arc.input == spec.name)
                .map(|(index, _)| *grids[&(cell.name, index)].index_1.last().unwrap())
                .reduce(f64::min);
            let capacitance = match &spec.charge {
                Some(_) => {
                    let (slew, load) = grid::charge_point(self.root, cell, spec.name)?;
                    let mut values = [0.0; 2];
                    for (value, edge) in values.iter_mut().zip([Edge::Rise, Edge::Fall]) {
                        let charge = PinCharge { corner, cell, pin: spec.name, edge, slew, load };
                        *value = charge.capacitance(outcome(Key::Charge(spec.name, edge))?)?;
                    }
                    Some((values[0], values[1]))
                }
                None => None,
            };
            let driver_waveforms = cell
                .arcs
                .iter()
                .enumerate()
                .any(|(index, arc)| arc.input == spec.name && cell.from_pad(index))
                .then(|| [Edge::Rise, Edge::Fall].map(driver_waveform::liberty_name));
            pins.push(Pin {
                name: spec.name.to_string(),
                direction: spec.direction,
                function: spec.function.map(String::from),
                three_state: spec.three_state.map(String::from),
                is_pad: spec.is_pad,
                related_power_pin: spec.supply.power().to_string(),
                related_ground_pin: spec.supply.ground().to_string(),
                capacitance,
                max_capacitance,
                max_transition,
                driver_waveforms,
                timings,
            });
        }
        Ok(Cell { name: cell.name.to_string(), area, pins })
    }
}

/// The driver waveforms as the library writes them, with a row for each input transition
/// of the written arcs from a pad. None is written where no such arc is.
fn waveform_tables(
    corner: &Corner,
    cells: &[&'static CellSpec],
    grids: &BTreeMap<(&str, usize), Grid>,
    waveforms: Option<&DriverWaveforms>,
) -> Result<Vec<DriverWaveformTable>> {
    let mut slews: Vec<f64> = cells
        .iter()
        .flat_map(|cell| (0..cell.arcs.len()).filter(|&arc| cell.from_pad(arc)).map(move |arc| (cell.name, arc)))
        .flat_map(|key| grids[&key].index_1.clone())
        .collect();
    if slews.is_empty() {
        return Ok(Vec::new());
    }
    slews.sort_by(f64::total_cmp);
    slews.dedup();
    let waveforms = waveforms.ok_or_else(|| anyhow!("arcs from a pad were written without driver waveforms"))?;
    Ok([Edge::Rise, Edge::Fall]
        .map(|edge| {
            let waveform = waveforms.edge(edge);
            DriverWaveformTable {
                name: driver_waveform::liberty_name(edge),
                index_1: slews.clone(),
                index_2: waveform.shares.clone(),
                values: slews.iter().map(|&slew| waveform.scaled(corner, slew)).collect(),
            }
        })
        .to_vec())
}

/// The Liberty file's opening comment, which says how the corner was characterised.
pub fn comment(corner: &Corner, recipe: Recipe, cells: &[&'static CellSpec]) -> Vec<String> {
    let mut lines = vec![
        "Generated by wholepad (cargo run --release -- build); do not edit.".to_string(),
        format!(
            "Characterised with ngspice on {} from the kit's io netlist, with the antenna diode card repaired for \
             ngspice as build/netlists/sg13g2_io_ngspice.spi holds it.",
            corner.name
        ),
        format!(
            "ngspice's default options, largest time step {} ps, arc decks {}.",
            recipe.max_step * 1e12,
            if recipe.autostop { "ending at autostop" } else { "run on to their stop time" }
        ),
        "Each run loads the output outside the cell, so its delay holds the charge of the output pin itself."
            .to_string(),
    ];
    if cells.iter().any(|cell| cell.has_arc_from_pad()) {
        lines.push(format!(
            "Input edges at core pins are straight ramps. A pad that starts an arc is driven with the \
             normalized_driver_waveform that its driver_waveform_rise and driver_waveform_fall name. That waveform is \
             the pad edge of {} at this corner, with c2p at the first input transition and the pad at the last load \
             of its grid, scaled in time to each input transition. Its index_2 is the share of the swing covered, on \
             the falling edge too, and its first and last values are taken {}% of the swing from each rail.",
            driver_waveform::DRIVER,
            driver_waveform::END_SHARE * 100.0
        ));
    } else {
        lines.push("Input edges are straight ramps.".to_string());
    }
    if cells.iter().any(|cell| cell.drives_a_pin_with_capacitance()) {
        lines.push(
            "A pad that drives and carries a capacitance has that capacitance added to its load index, \
             rise_capacitance on rising tables and fall_capacitance on falling ones, because OpenSTA adds it to the \
             load of the net."
                .to_string(),
        );
    }
    if cells.iter().flat_map(|cell| cell.arcs).any(|arc| arc.timing_type == TimingType::ThreeStateDisable) {
        lines.push(format!(
            "A three_state_disable delay runs from c2p_en crossing its input threshold to the pad moving {}% of \
             iovdd from its driven level, against {} Ohm to the opposite rail and no other load. It does not \
             depend on the load, so each row repeats one value. The released pad makes no edge of the cell's own, \
             so each disable transition repeats the three_state_enable transition of the same pad edge. OpenSTA \
             gives the pad the largest slew of the arcs that drive it for late arrivals and the least for early \
             ones, and this keeps both within the slews of the cell's driven edges.",
            DISABLE_MOVE * 100.0,
            DISABLE_FIXTURE
        ));
    }
    lines.extend(crate::kit::extrapolation(corner));
    lines
}

/// Reads and checks every input that the build's decks need, so that a garbled file or a
/// missing corner fails before the first deck runs. Returns the corners to build.
pub fn check_inputs(kit: &Kit, pending: &Pending, root: &Path) -> Result<Vec<Corner>> {
    let mut problems = Vec::new();

    // Corners
    let mut corners = Vec::new();
    for name in super::recipe::corners() {
        match kit.corner(name) {
            Ok(corner) => corners.push(corner.clone()),
            Err(error) => problems.push(format!("{error:#}")),
        }
    }
    for corner in &kit.corners {
        if super::recipe::adopted(&corner.name).is_none() && pending.corner_left_out(&corner.name).is_none() {
            problems.push(format!(
                "{}: the kit's corner {} has no adopted deck recipe and is not built, and {PENDING_FILE} has no row \
                 project:left_out:*/{} for it",
                corner.liberty.display(),
                corner.name,
                corner.name
            ));
        }
    }

    // Grids
    for cell in CHARACTERISED.iter() {
        for arc in cell.arcs {
            if let Err(error) = grid::read(root, cell, arc) {
                problems.push(format!("{error:#}"));
            }
        }
        for pin in cell.pins.iter().filter(|pin| pin.charge.is_some()) {
            if let Err(error) = grid::charge_point(root, cell, pin.name) {
                let problem = format!("{error:#}");
                if !problems.contains(&problem) {
                    problems.push(problem);
                }
            }
        }
    }

    if !problems.is_empty() {
        bail!("the build's inputs fail, so no deck was run:\n{}", problems.join("\n"));
    }
    Ok(corners)
}

/// A released pad makes no edge of the cell's own. OpenSTA merges the slews of every arc
/// that drives a pin, the largest into the late slew and the least into the early one, and
/// it does so for the arcs of a c2p_en that case analysis holds too. Each disable transition
/// therefore repeats the enable transition of the same pad edge over the same index, which
/// keeps the merged slews within those of the cell's driven edges.
fn disable_transitions(timings: &mut [Timing]) -> Result<()> {
    let enables: Vec<Timing> =
        timings.iter().filter(|timing| timing.timing_type == TimingType::ThreeStateEnable.liberty()).cloned().collect();
    for timing in timings.iter_mut().filter(|timing| timing.timing_type == TimingType::ThreeStateDisable.liberty()) {
        let pin = &timing.related_pin;
        let enable = enables
            .iter()
            .find(|enable| enable.related_pin == *pin)
            .ok_or_else(|| anyhow!("the three_state_disable arc from {pin} has no three_state_enable arc"))?;
        for (own, given) in [
            (&mut timing.rise_transition, &enable.rise_transition),
            (&mut timing.fall_transition, &enable.fall_transition),
        ] {
            ensure!(
                own.index_1 == given.index_1 && own.index_2 == given.index_2,
                "the three_state_disable arc from {pin} has another index than its three_state_enable arc"
            );
            *own = given.clone();
        }
    }
    Ok(())
}

fn window_crossing(outcomes: &Outcomes, cell: &'static str, key: Key, edge: Edge, corner: &Corner) -> Result<f64> {
    let window = outcomes.get(&(cell, key)).ok_or_else(|| anyhow!("no window run"))?;
    Ok(arc_figures(window, edge, corner)?.last_crossing)
}

fn figure(outcomes: &Outcomes, cell: &'static str, key: Key, name: &str) -> Result<f64> {
    let outcome = outcomes.get(&(cell, key)).ok_or_else(|| anyhow!("no run for {key:?}"))?;
    match outcome.figures.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        _ => bail!("the run for {key:?} gave no {name}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(first: f64, index_2: &[f64]) -> Table {
        let values = (0..2).map(|row| index_2.iter().map(|load| first + row as f64 + load).collect()).collect();
        Table::new(vec![0.02, 0.1], index_2.to_vec(), values).unwrap()
    }

    fn timing(related_pin: &str, timing_type: TimingType, first: f64) -> Timing {
        let index_2 = [1.2, 2.2, 3.2];
        Timing {
            related_pin: related_pin.to_string(),
            timing_sense: "positive_unate".to_string(),
            timing_type: timing_type.liberty().to_string(),
            cell_rise: table(first, &index_2),
            cell_fall: table(first + 0.1, &index_2),
            rise_transition: table(first + 0.2, &index_2),
            fall_transition: table(first + 0.3, &index_2),
        }
    }

    #[test]
    fn disable_transitions_repeat_the_enable_transitions_of_the_same_edge() {
        // The disable arc comes first in one order and last in the other.
        let driven = timing("c2p", TimingType::Combinational, 5.0);
        let enable = timing("c2p_en", TimingType::ThreeStateEnable, 1.0);
        let disable = timing("c2p_en", TimingType::ThreeStateDisable, 9.0);
        for mut timings in [
            vec![driven.clone(), enable.clone(), disable.clone()],
            vec![disable.clone(), driven.clone(), enable.clone()],
        ] {
            disable_transitions(&mut timings).unwrap();
            let written = timings.iter().find(|timing| timing.timing_type == "three_state_disable").unwrap();
            assert_eq!(written.rise_transition, enable.rise_transition);
            assert_eq!(written.fall_transition, enable.fall_transition);
            assert_ne!(written.rise_transition, written.fall_transition);
            assert_eq!((&written.cell_rise, &written.cell_fall), (&disable.cell_rise, &disable.cell_fall));
            assert!(timings.iter().any(|timing| *timing == driven) && timings.iter().any(|timing| *timing == enable));
        }
    }

    #[test]
    fn a_disable_arc_without_its_enable_arc_or_on_another_index_fails() {
        let disable = timing("c2p_en", TimingType::ThreeStateDisable, 9.0);
        let error = disable_transitions(&mut [disable.clone()]).unwrap_err().to_string();
        assert!(error.contains("has no three_state_enable arc"), "{error}");
        let other_pin = timing("oe", TimingType::ThreeStateEnable, 1.0);
        assert!(disable_transitions(&mut [other_pin, disable.clone()]).is_err());

        let mut enable = timing("c2p_en", TimingType::ThreeStateEnable, 1.0);
        enable.fall_transition = table(1.3, &[1.2, 2.2, 4.2]);
        let error = disable_transitions(&mut [enable, disable]).unwrap_err().to_string();
        assert!(error.contains("another index"), "{error}");
    }
}
