use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::cells::Edge;
use super::cells::{CellSpec, TimingType};
use super::decks::{ArcFigures, arc_figures};
use super::driver_waveform::DriverWaveforms;
use super::grid::{self, Grid};
use super::library::{ArcEdge, Plan};
use crate::kit::Corner;
use crate::limits::ArcBound;
use crate::spice::runner::{Deck, Outcome};

/// Each round but the last adds points where interpolation missed. Misses in the last
/// round leave the grid unsettled.
pub const ROUNDS: usize = 4;

/// A grid may hold at most this many points on either axis. A grid that would need more
/// is left unsettled.
pub const MOST_POINTS: usize = 24;

/// An interval is cut into at most this many parts in one round.
const MOST_PARTS: usize = 4;

/// Where a between point lies.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Place {
    /// The middle of interval `interval` of index_1, at index_2[at].
    Transition { interval: usize, at: usize },
    /// The middle of interval `interval` of index_2, at index_1[at].
    Load { at: usize, interval: usize },
    /// The centre of a cell of the grid.
    Centre { transition: usize, load: usize },
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Between {
    pub slew: f64,
    pub load: f64,
    pub place: Place,
}

/// Rounded to 1e-6, so that grid files stay readable and a between point that joins the
/// grid keeps its cached run.
fn cut(low: f64, high: f64, part: usize, parts: usize) -> f64 {
    ((low + (high - low) * part as f64 / parts as f64) * 1e6).round() / 1e6
}

fn middle(index: &[f64], interval: usize) -> f64 {
    cut(index[interval], index[interval + 1], 1, 2)
}

/// The between points of a grid. An arc that does not depend on the load is tried
/// between transitions alone, at the first load.
pub fn between(grid: &Grid, loads: bool) -> Vec<Between> {
    let mut points = Vec::new();
    let at_loads = if loads { grid.index_2.len() } else { 1 };
    for interval in 0..grid.index_1.len() - 1 {
        for at in 0..at_loads {
            let slew = middle(&grid.index_1, interval);
            points.push(Between { slew, load: grid.index_2[at], place: Place::Transition { interval, at } });
        }
    }
    if !loads {
        return points;
    }
    for (at, &slew) in grid.index_1.iter().enumerate() {
        for interval in 0..grid.index_2.len() - 1 {
            points.push(Between { slew, load: middle(&grid.index_2, interval), place: Place::Load { at, interval } });
        }
    }
    for transition in 0..grid.index_1.len() - 1 {
        for load in 0..grid.index_2.len() - 1 {
            points.push(Between {
                slew: middle(&grid.index_1, transition),
                load: middle(&grid.index_2, load),
                place: Place::Centre { transition, load },
            });
        }
    }
    points
}

/// A share of half the arc bound that is not a number counts as the worst.
fn worse(share: f64) -> f64 {
    if share.is_nan() { f64::INFINITY } else { share }
}

fn misses(share: f64) -> bool {
    !(share <= 1.0)
}

/// Interpolation error grows with the square of the interval, so an interval whose
/// middle misses by `share` of half the bound is cut into about its square root of
/// parts. A share that is not finite tells nothing of the curvature, so it halves.
fn parts_for(share: f64) -> usize {
    if !misses(share) {
        1
    } else if share.is_finite() {
        (share.sqrt().ceil() as usize).clamp(2, MOST_PARTS)
    } else {
        2
    }
}

/// How many parts each interval of index_1 and of index_2 is cut into, from the share of
/// half the bound that each between run missed by. An interval is cut where its own
/// middles miss. A centre that misses in a cell whose sides were not cut cuts the axis
/// whose middles on that cell's sides missed by more, index_1 on a tie.
pub fn parts(intervals: (usize, usize), tried: &[(Place, f64)]) -> (Vec<usize>, Vec<usize>) {
    let mut worst_1 = vec![0.0_f64; intervals.0];
    let mut worst_2 = vec![0.0_f64; intervals.1];
    for &(place, share) in tried {
        match place {
            Place::Transition { interval, .. } => worst_1[interval] = worst_1[interval].max(worse(share)),
            Place::Load { interval, .. } => worst_2[interval] = worst_2[interval].max(worse(share)),
            Place::Centre { .. } => {}
        }
    }
    let along_1: Vec<usize> = worst_1.iter().map(|&share| parts_for(share)).collect();
    let along_2: Vec<usize> = worst_2.iter().map(|&share| parts_for(share)).collect();

    // Each centre is judged against the axes' own cuts alone, so the order of the runs
    // does not matter.
    let side = |wanted: &dyn Fn(Place) -> bool| {
        tried.iter().filter(|(place, _)| wanted(*place)).map(|&(_, share)| worse(share)).fold(0.0, f64::max)
    };
    let (mut parts_1, mut parts_2) = (along_1.clone(), along_2.clone());
    for &(place, share) in tried {
        let Place::Centre { transition, load } = place else { continue };
        if !misses(share) || along_1[transition] > 1 || along_2[load] > 1 {
            continue;
        }
        let side_1 = side(
            &|place| matches!(place, Place::Transition { interval, at } if interval == transition && (at == load || at == load + 1)),
        );
        let side_2 = side(
            &|place| matches!(place, Place::Load { at, interval } if interval == load && (at == transition || at == transition + 1)),
        );
        if side_2 > side_1 {
            parts_2[load] = parts_2[load].max(parts_for(share));
        } else {
            parts_1[transition] = parts_1[transition].max(parts_for(share));
        }
    }
    (parts_1, parts_2)
}

/// The values that cutting each interval into its parts adds.
pub fn cuts(index: &[f64], parts: &[usize]) -> Vec<f64> {
    let mut added = Vec::new();
    for (interval, &count) in parts.iter().enumerate() {
        for part in 1..count {
            let value = cut(index[interval], index[interval + 1], part, count);
            if value > index[interval] && value < index[interval + 1] {
                added.push(value);
            }
        }
    }
    added
}

fn insert(index: &mut Vec<f64>, values: &[f64]) {
    index.extend_from_slice(values);
    index.sort_by(f64::total_cmp);
    index.dedup();
}

#[derive(Debug, PartialEq)]
enum Verdict {
    Settled,
    Again,
    Failed,
}

fn verdict(round: usize, missed: bool, too_many: bool) -> Verdict {
    if !missed {
        Verdict::Settled
    } else if round + 1 < ROUNDS && !too_many {
        Verdict::Again
    } else {
        Verdict::Failed
    }
}

/// One between run against the grid's interpolation, as a share of half the arc bound.
#[derive(Clone, Debug)]
struct Tried {
    arc: usize,
    corner: String,
    edge: Edge,
    figure: &'static str,
    place: Place,
    slew: f64,
    load: f64,
    measured: f64,
    interpolated: f64,
    share: f64,
}

struct Round {
    grid: Grid,
    tried: Vec<Tried>,
    /// Between runs by arc and corner.
    runs: BTreeMap<(usize, String), usize>,
}

/// The arcs of one cell that read one grid file, as an enable and a disable arc do.
struct Shared {
    cell: &'static CellSpec,
    arcs: Vec<usize>,
    path: PathBuf,
    /// The grid that the next round tries.
    grid: Grid,
    rounds: Vec<Round>,
    settled: bool,
    /// Why the settling stopped short.
    stopped: Option<String>,
}

impl Shared {
    fn open(&self) -> bool {
        !self.settled && self.stopped.is_none()
    }
}

fn shared_grids(plan: &Plan, cells: &[&'static CellSpec]) -> Result<Vec<Shared>> {
    let mut list: Vec<Shared> = Vec::new();
    for cell in cells {
        for (index, arc) in cell.arcs.iter().enumerate() {
            let path = grid::path(plan.root, cell, arc);
            match list.iter_mut().find(|shared| shared.path == path) {
                Some(shared) => shared.arcs.push(index),
                None => list.push(Shared {
                    cell,
                    arcs: vec![index],
                    grid: grid::read(plan.root, cell, arc)?,
                    path,
                    rounds: Vec::new(),
                    settled: false,
                    stopped: None,
                }),
            }
        }
    }
    Ok(list)
}

/// One arc edge at one corner of one shared grid.
struct Job<'a> {
    shared: usize,
    run: ArcEdge<'a>,
    driven: Option<f64>,
    last_crossing: f64,
}

fn run_all(plan: &Plan, decks: &[Deck], label: &str) -> Result<Vec<Outcome>> {
    plan.runner.run_all(decks, label).into_iter().collect()
}

/// Runs one round of every shared grid that is not settled yet.
fn round(
    plan: &Plan,
    half: ArcBound,
    corners: &[&Corner],
    waveforms: &BTreeMap<String, DriverWaveforms>,
    list: &mut [Shared],
) -> Result<()> {
    let mut jobs = Vec::new();
    for (index, shared) in list.iter().enumerate().filter(|(_, shared)| shared.open()) {
        let netlist = plan
            .netlists
            .get(shared.cell.name)
            .ok_or_else(|| anyhow!("no netlist is prepared for {}", shared.cell.name))?;
        for &arc in &shared.arcs {
            for corner in corners {
                let recipe = plan.recipe(corner)?;
                for edge in [Edge::Rise, Edge::Fall] {
                    let waveforms = waveforms.get(&corner.name);
                    let run = ArcEdge { corner, cell: shared.cell, arc, edge, netlist, recipe, waveforms };
                    jobs.push(Job { shared: index, run, driven: None, last_crossing: f64::NAN });
                }
            }
        }
    }

    // Driven levels of the disable arcs
    let disabling: Vec<usize> = (0..jobs.len()).filter(|&k| jobs[k].run.disables()).collect();
    let decks = disabling.iter().map(|&k| jobs[k].run.driven_deck()).collect::<Result<Vec<_>>>()?;
    for ((&k, outcome), deck) in disabling.iter().zip(run_all(plan, &decks, "driven")?).zip(&decks) {
        let driven = outcome.figures.get("v_driven").copied().filter(|value| value.is_finite());
        jobs[k].driven = Some(driven.with_context(|| format!("{} gave no driven level", deck.name))?);
    }

    // Windows
    let decks =
        jobs.iter().map(|job| job.run.window_deck(&list[job.shared].grid, job.driven)).collect::<Result<Vec<_>>>()?;
    for (job, outcome) in jobs.iter_mut().zip(run_all(plan, &decks, "windows")?) {
        job.last_crossing = arc_figures(&outcome, job.run.edge, job.run.corner)?.last_crossing;
    }

    // Grid points and between points
    let mut decks = Vec::new();
    let mut spans = Vec::new();
    for job in &jobs {
        let grid = &list[job.shared].grid;
        let loads = !job.run.disables();
        let on_grid: Vec<(f64, f64)> =
            if loads { grid.points() } else { grid.index_1.iter().map(|&slew| (slew, grid.index_2[0])).collect() };
        let off_grid = between(grid, loads);
        let start = decks.len();
        for &point in &on_grid {
            decks.push(job.run.point_deck("arcs", point, job.last_crossing, job.driven)?);
        }
        for point in &off_grid {
            decks.push(job.run.point_deck("between", (point.slew, point.load), job.last_crossing, job.driven)?);
        }
        spans.push((start, on_grid.len(), off_grid));
    }
    let outcomes = run_all(plan, &decks, "between")?;

    let mut rounds: BTreeMap<usize, Round> = BTreeMap::new();
    for (job, (start, count, off_grid)) in jobs.iter().zip(spans) {
        let grid = &list[job.shared].grid;
        let (corner, edge) = (job.run.corner, job.run.edge);
        let figures = |range: std::ops::Range<usize>| -> Result<Vec<ArcFigures>> {
            outcomes[range].iter().map(|outcome| arc_figures(outcome, edge, corner)).collect()
        };
        let on_grid = figures(start..start + count)?;
        let measured = figures(start + count..start + count + off_grid.len())?;
        let tabulate = if job.run.disables() { Grid::tabulate_transitions } else { Grid::tabulate };
        let tables = [
            tabulate(grid, &on_grid, |figures| figures.delay)?,
            tabulate(grid, &on_grid, |figures| figures.transition)?,
        ];
        let entry = rounds.entry(job.shared).or_insert_with(|| Round {
            grid: grid.clone(),
            tried: Vec::new(),
            runs: BTreeMap::new(),
        });
        *entry.runs.entry((job.run.arc, corner.name.clone())).or_default() += off_grid.len();
        for (point, figures) in off_grid.iter().zip(&measured) {
            for (figure, table, value) in
                [("delay", &tables[0], figures.delay), ("transition", &tables[1], figures.transition)]
            {
                let interpolated = table.lookup(point.slew, point.load);
                entry.tried.push(Tried {
                    arc: job.run.arc,
                    corner: corner.name.clone(),
                    edge,
                    figure,
                    place: point.place,
                    slew: point.slew,
                    load: point.load,
                    measured: value,
                    interpolated,
                    share: half.share(value, interpolated),
                });
            }
        }
    }
    for (index, record) in rounds {
        list[index].rounds.push(record);
    }
    Ok(())
}

/// Decides each shared grid after its round: settled, cut again, or stopped.
fn decide(list: &mut [Shared]) {
    for shared in list.iter_mut().filter(|shared| shared.open()) {
        let Some(last) = shared.rounds.last() else { continue };
        let round = shared.rounds.len() - 1;
        let grid = &last.grid;
        let tried: Vec<(Place, f64)> = last.tried.iter().map(|tried| (tried.place, tried.share)).collect();
        let missed = tried.iter().any(|(_, share)| misses(*share));
        let (parts_1, parts_2) = parts((grid.index_1.len() - 1, grid.index_2.len() - 1), &tried);
        let (added_1, added_2) = (cuts(&grid.index_1, &parts_1), cuts(&grid.index_2, &parts_2));
        let sizes = (grid.index_1.len() + added_1.len(), grid.index_2.len() + added_2.len());
        let too_many = sizes.0 > MOST_POINTS || sizes.1 > MOST_POINTS;
        match verdict(round, missed, too_many) {
            Verdict::Settled => shared.settled = true,
            Verdict::Failed if too_many => {
                shared.stopped =
                    Some(format!("it would need {} by {} points, past {MOST_POINTS} on an axis", sizes.0, sizes.1))
            }
            Verdict::Failed => shared.stopped = Some(format!("between points still miss after {ROUNDS} rounds")),
            Verdict::Again => {
                insert(&mut shared.grid.index_1, &added_1);
                insert(&mut shared.grid.index_2, &added_2);
            }
        }
    }
}

/// In per cent of the whole arc bound, which is twice the half that settling uses.
fn worst_pct<'a>(tried: impl Iterator<Item = &'a Tried>) -> f64 {
    50.0 * tried.map(|tried| worse(tried.share)).fold(0.0, f64::max)
}

fn list_values(values: &[f64]) -> String {
    if values.is_empty() {
        "none".to_string()
    } else {
        values.iter().map(|value| format!("{value}")).collect::<Vec<_>>().join(", ")
    }
}

/// Every between run of every round, one line each, for a look at where the misses lie.
fn write_runs(list: &[Shared], path: &Path) -> Result<()> {
    let mut text =
        String::from("grid\tround\tarc\tcorner\tedge\tfigure\tplace\tslew\tload\tmeasured\tinterpolated\tshare\n");
    for shared in list {
        let name = shared.path.file_name().and_then(|name| name.to_str()).unwrap_or_default();
        for (number, round) in shared.rounds.iter().enumerate() {
            for tried in &round.tried {
                writeln!(
                    text,
                    "{name}\t{}\t{}\t{}\t{}\t{}\t{:?}\t{}\t{}\t{:e}\t{:e}\t{:.4}",
                    number + 1,
                    super::decks::arc_label(&shared.cell.arcs[tried.arc]),
                    tried.corner,
                    tried.edge.name(),
                    tried.figure,
                    tried.place,
                    tried.slew,
                    tried.load,
                    tried.measured,
                    tried.interpolated,
                    tried.share
                )?;
            }
        }
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

pub fn all(
    plan: &Plan,
    bound: ArcBound,
    cells: &[&'static CellSpec],
    corners: &[&Corner],
    command: &str,
    report: &Path,
) -> Result<()> {
    let half = bound.half();
    let mut list = shared_grids(plan, cells)?;
    let waveforms = plan
        .driver_waveforms(corners)
        .into_iter()
        .map(|(corner, found)| found.map(|waveforms| (corner, waveforms)).map_err(|error| anyhow!(error)))
        .collect::<Result<BTreeMap<_, _>>>()?;
    while list.iter().any(Shared::open) {
        round(plan, half, corners, &waveforms, &mut list)?;
        decide(&mut list);
    }

    write_runs(&list, &plan.build.join("grids-between.tsv"))?;
    let mut text = String::new();
    write_report(&mut text, &list, corners, half, command)?;
    std::fs::write(report, text).with_context(|| format!("cannot write {}", report.display()))?;

    let mut unsettled = Vec::new();
    for shared in &list {
        let Some(last) = shared.rounds.last() else { bail!("{} was never tried", shared.path.display()) };
        let state = if shared.settled { "settled" } else { "not settled" };
        let spec = &shared.cell.arcs[shared.arcs[0]];
        let comment = format!(
            "{} {}->{}: {state} by cargo run --release -- grids, which lists the points it added in reports/grids.md",
            shared.cell.name, spec.input, spec.output
        );
        std::fs::write(&shared.path, last.grid.text(&comment))
            .with_context(|| format!("cannot write {}", shared.path.display()))?;
        if !shared.settled {
            unsettled.push(format!(
                "{} ({}, worst {:.0}% of the arc bound)",
                shared.path.display(),
                shared.stopped.as_deref().unwrap_or("no verdict"),
                worst_pct(last.tried.iter())
            ));
        }
    }
    if !unsettled.is_empty() {
        bail!("these grids are not settled: {}", unsettled.join(", "));
    }
    Ok(())
}

fn write_report(text: &mut String, list: &[Shared], corners: &[&Corner], half: ArcBound, command: &str) -> Result<()> {
    writeln!(text, "# Grid settling\n")?;
    writeln!(text, "This report is generated by `{command}` (src/char/settle.rs). Do not edit it by hand.\n")?;
    writeln!(
        text,
        "Each round runs every arc between the values of its grid, at the middle of each interval along each \
         axis and at the centre of each cell, at every corner where the cell is built and on both edges. A \
         disable arc does not depend on the load, so it is run between transitions alone. A between run misses \
         where bilinear interpolation of the grid's runs lies more than {}% or {} ps from it, half the arc bound. \
         An interval whose middles miss is cut into as many equal parts as the square root of its worst miss, \
         counted in half bounds and rounded up, at most {MOST_PARTS}. A centre that misses in a cell whose sides \
         were not cut cuts the axis whose middles on those sides missed by more. Added points hold at every \
         corner. A grid is settled when a round finds no miss. One that still misses after {ROUNDS} rounds, or \
         that would hold more than {MOST_POINTS} points on an axis, is not settled.\n",
        half.pct,
        half.ns * 1000.0
    )?;

    writeln!(text, "## Arcs\n")?;
    writeln!(
        text,
        "Errors are the worst between-point error of a round, over both edges, delay and transition, in per cent \
         of the whole arc bound. A grid is settled below 50%.\n"
    )?;
    writeln!(
        text,
        "| arc | corner | rounds | between-point runs | worst error of the first round (%) | worst error of the last round (%) | settled |"
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    let mut total = 0;
    for shared in list {
        let tried: Vec<&Round> = shared.rounds.iter().collect();
        let last = tried.last();
        for &arc in &shared.arcs {
            let spec = &shared.cell.arcs[arc];
            for corner in corners {
                let runs: usize = tried.iter().filter_map(|round| round.runs.get(&(arc, corner.name.clone()))).sum();
                total += runs;
                let worst = |round: Option<&&Round>| {
                    round.map_or("not run".to_string(), |round| {
                        let pct = worst_pct(
                            round.tried.iter().filter(|tried| tried.arc == arc && tried.corner == corner.name),
                        );
                        format!("{pct:.1}")
                    })
                };
                writeln!(
                    text,
                    "| {} {} | {} | {} | {runs} | {} | {} | {} |",
                    shared.cell.name,
                    super::decks::arc_label(spec),
                    corner.name,
                    tried.len(),
                    worst(tried.first()),
                    worst(last),
                    if shared.settled { "yes" } else { "no" }
                )?;
            }
        }
    }
    writeln!(text)?;

    writeln!(text, "## Points added\n")?;
    writeln!(
        text,
        "Each added value adds a run for each point of the other axis, both edges, at every corner of the build. \
         A disable arc adds runs for added transitions alone.\n"
    )?;
    writeln!(
        text,
        "| grid | added transitions (ns) | added loads (pF) | index_1 | index_2 | runs added to a corner's build | why it stopped |"
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for shared in list {
        let (Some(first), Some(last)) = (shared.rounds.first(), shared.rounds.last()) else { continue };
        let added = |start: &[f64], end: &[f64]| -> Vec<f64> {
            end.iter().copied().filter(|value| !start.contains(value)).collect()
        };
        let (first, last_grid) = (&first.grid, &last.grid);
        let runs: usize = shared
            .arcs
            .iter()
            .map(|&arc| match shared.cell.arcs[arc].timing_type {
                TimingType::ThreeStateDisable => 2 * (last_grid.index_1.len() - first.index_1.len()),
                _ => 2 * (last_grid.points().len() - first.points().len()),
            })
            .sum();
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {runs} | {} |",
            shared.path.file_name().and_then(|name| name.to_str()).unwrap_or_default(),
            list_values(&added(&first.index_1, &last_grid.index_1)),
            list_values(&added(&first.index_2, &last_grid.index_2)),
            last_grid.index_1.len(),
            last_grid.index_2.len(),
            if shared.settled { "settled".to_string() } else { shared.stopped.clone().unwrap_or_default() }
        )?;
    }
    writeln!(text)?;

    writeln!(text, "## Misses by place\n")?;
    writeln!(
        text,
        "The between runs of each round that missed half the bound, over every corner, by where they lie and by \
         figure. A run that misses on both figures counts under each.\n"
    )?;
    writeln!(
        text,
        "| arc | round | index_1 points | runs | along the transition | along the load | at centres | delay | transition | rise | fall |"
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for shared in list {
        for (number, round) in shared.rounds.iter().enumerate() {
            for &arc in &shared.arcs {
                let tried: Vec<&Tried> = round.tried.iter().filter(|tried| tried.arc == arc).collect();
                let missed: Vec<&&Tried> = tried.iter().filter(|tried| misses(tried.share)).collect();
                let count = |wanted: &dyn Fn(&Tried) -> bool| missed.iter().filter(|tried| wanted(tried)).count();
                let runs: usize = round.runs.iter().filter(|((owner, _), _)| *owner == arc).map(|(_, runs)| runs).sum();
                writeln!(
                    text,
                    "| {} {} | {} | {} | {runs} | {} | {} | {} | {} | {} | {} | {} |",
                    shared.cell.name,
                    super::decks::arc_label(&shared.cell.arcs[arc]),
                    number + 1,
                    round.grid.index_1.len(),
                    count(&|tried| matches!(tried.place, Place::Transition { .. })),
                    count(&|tried| matches!(tried.place, Place::Load { .. })),
                    count(&|tried| matches!(tried.place, Place::Centre { .. })),
                    count(&|tried| tried.figure == "delay"),
                    count(&|tried| tried.figure == "transition"),
                    count(&|tried| tried.edge == Edge::Rise),
                    count(&|tried| tried.edge == Edge::Fall),
                )?;
            }
        }
    }
    writeln!(text, "\nIn all, {total} between-point runs.")?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEW: Place = Place::Transition { interval: 1, at: 0 };
    const LOAD: Place = Place::Load { at: 0, interval: 2 };

    #[test]
    fn misses_in_the_last_round_or_past_the_points_fail() {
        assert_eq!(verdict(0, false, false), Verdict::Settled);
        assert_eq!(verdict(ROUNDS - 1, false, true), Verdict::Settled);
        assert_eq!(verdict(ROUNDS - 2, true, false), Verdict::Again);
        assert_eq!(verdict(ROUNDS - 1, true, false), Verdict::Failed);
        assert_eq!(verdict(0, true, true), Verdict::Failed);
    }

    #[test]
    fn a_miss_just_past_half_the_bound_adds_a_point() {
        let bound = ArcBound { pct: 2.5, ns: 0.001 };

        // 2.5% of 1 ns is 25 ps, above the 1 ps floor
        let past = bound.share(1.0, 1.02501);
        let inside = bound.share(1.0, 1.02499);
        assert_eq!(parts((3, 3), &[(SLEW, past)]).0, vec![1, 2, 1]);
        assert_eq!(parts((3, 3), &[(SLEW, inside)]).0, vec![1, 1, 1]);

        // Near zero the 1 ps floor holds
        let past = bound.share(0.0001, 0.00111);
        let inside = bound.share(0.0001, 0.00109);
        assert_eq!(parts((3, 3), &[(LOAD, past)]).1, vec![1, 1, 2]);
        assert_eq!(parts((3, 3), &[(LOAD, inside)]).1, vec![1, 1, 1]);
    }

    #[test]
    fn a_nan_adds_a_point() {
        let bound = ArcBound { pct: 2.5, ns: 0.001 };
        for share in [bound.share(f64::NAN, 1.0), bound.share(1.0, f64::NAN), f64::INFINITY] {
            assert_eq!(parts((3, 3), &[(SLEW, share)]), (vec![1, 2, 1], vec![1, 1, 1]), "{share}");
        }
    }

    #[test]
    fn cuts_follow_the_square_root_of_the_miss() {
        assert_eq!(parts_for(1.0), 1);
        assert_eq!(parts_for(1.01), 2);
        assert_eq!(parts_for(4.0), 2);
        assert_eq!(parts_for(4.01), 3);
        assert_eq!(parts_for(400.0), MOST_PARTS);
        assert_eq!(cuts(&[0.12, 0.24, 1.2, 2.4], &[1, 2, 3]), vec![0.72, 1.6, 2.0]);
    }

    #[test]
    fn unequal_misses_in_both_orders_pick_the_same_cut() {
        let small = (Place::Transition { interval: 1, at: 2 }, 1.5);
        let large = (Place::Transition { interval: 1, at: 0 }, 12.0);
        for tried in [[small, large], [large, small]] {
            assert_eq!(parts((3, 3), &tried).0, vec![1, 4, 1]);
        }

        // A centre that misses where no side was cut cuts the axis whose sides missed more
        let centre = (Place::Centre { transition: 1, load: 2 }, 3.0);
        let slew_side = (Place::Transition { interval: 1, at: 3 }, 0.9);
        let load_side = (Place::Load { at: 1, interval: 2 }, 0.4);
        for tried in [[centre, slew_side, load_side], [load_side, slew_side, centre]] {
            assert_eq!(parts((3, 3), &tried), (vec![1, 2, 1], vec![1, 1, 1]));
        }
        let slew_side = (Place::Transition { interval: 1, at: 2 }, 0.4);
        let load_side = (Place::Load { at: 2, interval: 2 }, 0.9);
        for tried in [[centre, slew_side, load_side], [load_side, slew_side, centre]] {
            assert_eq!(parts((3, 3), &tried), (vec![1, 1, 1], vec![1, 1, 2]));
        }

        // Two centres of one row that lean to different axes cut both, in either order
        let other = (Place::Centre { transition: 0, load: 2 }, 3.0);
        let other_side = (Place::Transition { interval: 0, at: 2 }, 0.95);
        let tried = [centre, other, slew_side, load_side, other_side];
        let mut reversed = tried;
        reversed.reverse();
        assert_eq!(parts((3, 3), &tried), parts((3, 3), &reversed));
        assert_eq!(parts((3, 3), &tried), (vec![2, 1, 1], vec![1, 1, 2]));
    }

    #[test]
    fn between_points_lie_in_every_interval() {
        let grid = Grid { index_1: vec![0.1, 0.3, 0.7], index_2: vec![1.0, 2.0] };
        let points = between(&grid, true);
        // 2 intervals at 2 loads, 3 transitions at 1 interval, 2 centres
        assert_eq!(points.len(), 4 + 3 + 2);
        assert!(points.contains(&Between { slew: 0.5, load: 2.0, place: Place::Transition { interval: 1, at: 1 } }));
        assert!(points.contains(&Between { slew: 0.3, load: 1.5, place: Place::Load { at: 1, interval: 0 } }));
        assert!(points.contains(&Between { slew: 0.2, load: 1.5, place: Place::Centre { transition: 0, load: 0 } }));
        let alone = between(&grid, false);
        assert_eq!(alone.iter().map(|point| point.slew).collect::<Vec<_>>(), vec![0.2, 0.5]);
        assert!(alone.iter().all(|point| point.load == 1.0));
    }

    #[test]
    fn inserts_cuts_in_order() {
        let mut index = vec![1.0, 3.0, 7.0];
        insert(&mut index, &[5.0, 2.0, 5.0]);
        assert_eq!(index, vec![1.0, 2.0, 3.0, 5.0, 7.0]);
    }
}
