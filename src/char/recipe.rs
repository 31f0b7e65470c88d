use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use super::cells::{BUILT, CellSpec};
use super::decks::{ArcPoint, Edge, Options, PinCharge, Recipe, arc_figures, stop_time};
use super::grid;
use super::netlists::Netlist;
use crate::kit::{Corner, Kit};
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Runner};

/// The settings every deck of the library runs with. signoff/wholepad.toml gives the
/// same options as its [spice] options, so that signoff's decks integrate the same circuit.
pub const RECIPE: Recipe = Recipe { options: "method=gear trtol=0.05", max_step: 50e-12 };

/// The corners, and the cells at each, for which the recipe study adopted RECIPE.
pub const ADOPTED: [(&str, &str); 2] =
    [("fast_1p32V_3p6V_m40C", "sg13g2_IOPadIn"), ("fast_1p65V_3p6V_m40C", "sg13g2_IOPadIn")];

/// The corners at which at least one cell is built.
pub fn corners() -> Vec<&'static str> {
    let mut corners: Vec<&str> = ADOPTED.iter().map(|(corner, _)| *corner).collect();
    corners.sort();
    corners.dedup();
    corners
}

/// The cells built at a corner.
pub fn cells_at(corner: &str) -> Vec<&'static str> {
    ADOPTED.iter().filter(|(name, _)| *name == corner).map(|(_, cell)| *cell).collect()
}

/// ngspice's own gmin, the reference every shift is measured against.
pub const DEFAULT_GMIN: f64 = 1e-12;

/// A recipe may move a reported figure by this share of its value, or by the time
/// floor where that is larger.
pub const SHIFT_PCT: f64 = 1.0;
pub const SHIFT_FLOOR_NS: f64 = 0.0004;

/// An arc deck of the study may end no later than this, in seconds; autostop ends it
/// at its last crossing long before.
const STUDY_STOP: f64 = 1e-6;

pub struct Candidate {
    pub label: &'static str,
    pub recipe: Recipe,
    pub gmin: f64,
}

const fn candidate(label: &'static str, options: &'static str, max_step: f64, gmin: f64) -> Candidate {
    Candidate { label, recipe: Recipe { options, max_step }, gmin }
}

/// The candidates, tightest first. A deck's figures are judged against the first
/// candidate before it in this list that finished the same deck with ngspice's gmin.
/// A deck of `.tran 1p` runs at ngspice's default largest step, which is that 1 ps.
pub const CANDIDATES: [Candidate; 13] = [
    candidate("defaults", "", 1e-12, DEFAULT_GMIN),
    candidate("gear05-1", "method=gear trtol=0.05", 1e-12, DEFAULT_GMIN),
    candidate("t10", "trtol=1", 10e-12, DEFAULT_GMIN),
    candidate("gear05-50", "method=gear trtol=0.05", 50e-12, DEFAULT_GMIN),
    candidate("t20", "trtol=1", 20e-12, DEFAULT_GMIN),
    candidate("gear15-50", "method=gear trtol=0.15", 50e-12, DEFAULT_GMIN),
    candidate("t50", "trtol=1", 50e-12, DEFAULT_GMIN),
    candidate("t100", "trtol=1", 100e-12, DEFAULT_GMIN),
    candidate("d50", "", 50e-12, DEFAULT_GMIN),
    candidate("d100", "", 100e-12, DEFAULT_GMIN),
    candidate("g1e-9", "gmin=1e-9 method=gear trtol=0.15", 50e-12, 1e-9),
    candidate("g1e-8", "gmin=1e-8 method=gear trtol=0.15", 50e-12, 1e-8),
    candidate("g1e-7", "gmin=1e-7 method=gear trtol=0.15", 50e-12, 1e-7),
];

const DIODE_TEMPLATE: &str = include_str!("../../templates/diode.sp");

#[derive(Clone, Debug)]
enum Probe {
    Arc { cell: &'static CellSpec, arc: usize, edge: Edge, slowest: bool, settle: bool },
    Charge { cell: &'static CellSpec, pin: &'static str, edge: Edge },
    Diode,
}

impl Probe {
    fn label(&self) -> String {
        match self {
            Probe::Arc { cell, arc, edge, slowest, settle } => format!(
                "{} {}->{} {} {}{}",
                cell.name,
                cell.arcs[*arc].input,
                cell.arcs[*arc].output,
                edge.name(),
                if *slowest { "slowest" } else { "fastest" },
                if *settle { " settled" } else { "" }
            ),
            Probe::Charge { cell, pin, edge } => format!("{} {} charge {}", cell.name, pin, edge.name()),
            Probe::Diode => "one dantenna diode".to_string(),
        }
    }
}

/// Figures of one finished study run, in ns and pF, with its run statistics.
#[derive(Clone, Debug)]
struct Finished {
    figures: BTreeMap<String, f64>,
    points: usize,
    cpu_s: f64,
}

type Key = (String, String, String);

fn probes() -> Vec<Probe> {
    let mut list = Vec::new();
    for cell in BUILT.iter() {
        for arc in 0..cell.arcs.len() {
            for edge in [Edge::Rise, Edge::Fall] {
                for slowest in [false, true] {
                    for settle in [false, true] {
                        list.push(Probe::Arc { cell, arc, edge, slowest, settle });
                    }
                }
            }
        }
        for pin in cell.pins.iter().filter(|pin| pin.capacitance) {
            for edge in [Edge::Rise, Edge::Fall] {
                list.push(Probe::Charge { cell, pin: pin.name, edge });
            }
        }
    }
    list.push(Probe::Diode);
    list
}

fn diode_deck(corner: &Corner, candidate: &Candidate, prefix: &str) -> Result<Deck> {
    let options = Options { recipe: candidate.recipe, autostop: false };
    let mut values = BTreeMap::new();
    values.insert("title", format!("one dantenna diode at {}", corner.name));
    values.insert("limit", super::decks::POINT_LIMIT.to_string());
    values.insert("dio", corner.sections.dio.clone());
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("options", options.lines());
    values.insert("max_step", format!("{:e}", candidate.recipe.max_step));
    values.insert("high", format!("{}", corner.iovdd));
    Ok(Deck {
        name: format!("{prefix}/{}/diode", corner.name),
        text: render(DIODE_TEMPLATE, &values)?,
        expect: vec!["v_end".to_string()],
    })
}

struct Study<'a> {
    root: &'a Path,
    netlists: &'a BTreeMap<String, Netlist>,
}

impl Study<'_> {
    fn first_decks(&self, corner: &Corner, candidate: &Candidate, probe: &Probe) -> Result<Option<Deck>> {
        let prefix = format!("recipe/{}", candidate.label);
        match probe {
            Probe::Arc { settle: true, .. } => Ok(None),
            Probe::Arc { cell, arc, edge, slowest, .. } => {
                let point = self.point(corner, cell, *arc, *edge, *slowest)?;
                let netlist = &self.netlists[cell.name];
                let options = Options { recipe: candidate.recipe, autostop: true };
                Ok(Some(point.deck(&prefix, &netlist.ports, &netlist.path, &options, STUDY_STOP)?))
            }
            Probe::Charge { cell, pin, edge } => {
                let (slew, load) = grid::charge_point(self.root, cell, pin)?;
                let charge = PinCharge { corner, cell, pin, edge: *edge, slew, load };
                let netlist = &self.netlists[cell.name];
                let options = Options { recipe: candidate.recipe, autostop: false };
                Ok(Some(charge.deck(&prefix, &netlist.ports, &netlist.path, &options)?))
            }
            Probe::Diode => Ok(Some(diode_deck(corner, candidate, &prefix)?)),
        }
    }

    fn point<'c>(
        &self,
        corner: &'c Corner,
        cell: &'c CellSpec,
        arc: usize,
        edge: Edge,
        slowest: bool,
    ) -> Result<ArcPoint<'c>> {
        let grid = grid::read(self.root, cell, &cell.arcs[arc])?;
        let (slew, load) = if slowest {
            (*grid.index_1.last().unwrap(), *grid.index_2.last().unwrap())
        } else {
            (grid.index_1[0], grid.index_2[0])
        };
        Ok(ArcPoint { corner, cell, arc: &cell.arcs[arc], edge, slew, load })
    }
}

/// Runs the study's fixed list of decks under every candidate at every corner and writes
/// the report. The recipe itself is chosen from the report by hand and set in RECIPE.
pub fn study(
    kit: &Kit,
    runner: &Runner,
    root: &Path,
    netlists: &BTreeMap<String, Netlist>,
    outcome_file: &Path,
    report: &Path,
) -> Result<()> {
    let study = Study { root, netlists };
    let probes = probes();
    let mut results: BTreeMap<Key, Result<Finished, String>> = BTreeMap::new();

    // Delay and charge decks
    let mut batch = Vec::new();
    for corner in &kit.corners {
        for candidate in &CANDIDATES {
            for probe in &probes {
                if let Some(deck) = study.first_decks(corner, candidate, probe)? {
                    batch.push((
                        (corner.name.clone(), candidate.label.to_string(), probe.label()),
                        probe.clone(),
                        corner,
                        deck,
                    ));
                }
            }
        }
    }
    let decks: Vec<Deck> = batch.iter().map(|entry| entry.3.clone()).collect();
    let outcomes = runner.run_all(&decks, "recipe");
    for ((key, probe, corner, _), outcome) in batch.into_iter().zip(outcomes) {
        let finished = outcome.map_err(|error| format!("{error:#}")).and_then(|outcome| {
            let mut figures = BTreeMap::new();
            match &probe {
                Probe::Arc { edge, .. } => {
                    let arc = arc_figures(&outcome, *edge, corner).map_err(|error| error.to_string())?;
                    figures.insert("delay".to_string(), arc.delay);
                    figures.insert("transition".to_string(), arc.transition);
                    figures.insert("last_crossing".to_string(), arc.last_crossing);
                }
                Probe::Charge { cell, pin, edge } => {
                    let (slew, load) = grid::charge_point(root, cell, pin).map_err(|error| error.to_string())?;
                    let charge = PinCharge { corner, cell, pin, edge: *edge, slew, load };
                    figures.insert(
                        "capacitance".to_string(),
                        charge.capacitance(&outcome).map_err(|error| error.to_string())?,
                    );
                }
                Probe::Diode => {}
            }
            Ok(Finished { figures, points: outcome.points, cpu_s: outcome.cpu_s })
        });
        results.insert(key, finished);
    }

    // Settled decks, stopped at twice their own measured crossing
    let mut batch = Vec::new();
    for corner in &kit.corners {
        for candidate in &CANDIDATES {
            for probe in &probes {
                let Probe::Arc { cell, arc, edge, slowest, settle: true } = probe else { continue };
                let twin = Probe::Arc { cell, arc: *arc, edge: *edge, slowest: *slowest, settle: false };
                let key = (corner.name.clone(), candidate.label.to_string(), probe.label());
                let twin_key = (corner.name.clone(), candidate.label.to_string(), twin.label());
                match &results[&twin_key] {
                    Ok(finished) => {
                        let point = study.point(corner, cell, *arc, *edge, *slowest)?;
                        let stop = stop_time(finished.figures["last_crossing"], point.ramp());
                        let netlist = &netlists[cell.name];
                        let options = Options { recipe: candidate.recipe, autostop: false };
                        let prefix = format!("recipe/{}/settled", candidate.label);
                        let deck = point.deck(&prefix, &netlist.ports, &netlist.path, &options, stop)?;
                        batch.push((key, *edge, corner, deck));
                    }
                    Err(_) => {
                        results.insert(key, Err("its delay deck did not finish, so it has no stop time".to_string()));
                    }
                }
            }
        }
    }
    let decks: Vec<Deck> = batch.iter().map(|entry| entry.3.clone()).collect();
    let outcomes = runner.run_all(&decks, "settled");
    for ((key, edge, corner, _), outcome) in batch.into_iter().zip(outcomes) {
        let finished = outcome.map_err(|error| format!("{error:#}")).and_then(|outcome| {
            let arc = arc_figures(&outcome, edge, corner).map_err(|error| error.to_string())?;
            let figures =
                BTreeMap::from([("delay".to_string(), arc.delay), ("transition".to_string(), arc.transition)]);
            Ok(Finished { figures, points: outcome.points, cpu_s: outcome.cpu_s })
        });
        results.insert(key, finished);
    }

    std::fs::write(outcome_file, save(&results))?;
    let text = write_report(kit, &probes, &results)?;
    std::fs::write(report, text)?;
    Ok(())
}

/// Writes the report again from the outcomes file of the last study, without running.
pub fn report_again(kit: &Kit, outcomes: &Path, report: &Path) -> Result<()> {
    let text = std::fs::read_to_string(outcomes).with_context(|| format!("cannot read {}", outcomes.display()))?;
    let results = load(&text)?;
    let probes = probes();
    for corner in &kit.corners {
        for candidate in &CANDIDATES {
            for probe in &probes {
                let key = (corner.name.clone(), candidate.label.to_string(), probe.label());
                if !results.contains_key(&key) {
                    bail!("{} holds no outcome for {} {} {}", outcomes.display(), key.0, key.1, key.2);
                }
            }
        }
    }
    std::fs::write(report, write_report(kit, &probes, &results)?)?;
    Ok(())
}

/// One line per run: corner, candidate and deck, then either the figures or the failure.
fn save(results: &BTreeMap<Key, Result<Finished, String>>) -> String {
    let mut text = String::new();
    for ((corner, candidate, probe), outcome) in results {
        let tail = match outcome {
            Ok(run) => {
                let figures: Vec<String> =
                    run.figures.iter().map(|(name, value)| format!("{name}={value:e}")).collect();
                format!("ok\tpoints={} cpu_s={:.3} {}", run.points, run.cpu_s, figures.join(" "))
            }
            Err(error) => format!("failed\t{}", error.replace(['\t', '\n'], " ")),
        };
        text.push_str(&format!("{corner}\t{candidate}\t{probe}\t{tail}\n"));
    }
    text
}

fn load(text: &str) -> Result<BTreeMap<Key, Result<Finished, String>>> {
    let mut results = BTreeMap::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split('\t').collect();
        let [corner, candidate, probe, state, tail] = fields[..] else {
            bail!("unparsed outcome line {line:?}");
        };
        let outcome = match state {
            "ok" => {
                let mut figures = BTreeMap::new();
                let (mut points, mut cpu_s) = (None, None);
                for word in tail.split_whitespace() {
                    let (name, value) = word.split_once('=').with_context(|| format!("unparsed field {word:?}"))?;
                    let value: f64 = value.parse().with_context(|| format!("unparsed value {word:?}"))?;
                    match name {
                        "points" => points = Some(value as usize),
                        "cpu_s" => cpu_s = Some(value),
                        _ => {
                            figures.insert(name.to_string(), value);
                        }
                    }
                }
                let (Some(points), Some(cpu_s)) = (points, cpu_s) else {
                    bail!("outcome line without run statistics {line:?}");
                };
                Ok(Finished { figures, points, cpu_s })
            }
            "failed" => Err(tail.to_string()),
            other => bail!("unknown outcome {other:?}"),
        };
        if results.insert((corner.to_string(), candidate.to_string(), probe.to_string()), outcome).is_some() {
            bail!("outcome given twice: {line:?}");
        }
    }
    Ok(results)
}

/// The default-gmin value of one figure: the defaults run where it finished, else a
/// straight-line fit in gmin through the three smallest finishing ladder runs that
/// span at least a decade, evaluated at the default gmin. Returns the value and the
/// fit's largest residual as a share of it.
fn reference(values: &[(f64, f64)]) -> Option<(f64, f64)> {
    if let Some((_, value)) = values.iter().find(|(gmin, _)| *gmin == DEFAULT_GMIN) {
        return Some((*value, 0.0));
    }
    let mut ladder: Vec<(f64, f64)> = values.iter().copied().filter(|(gmin, _)| *gmin > DEFAULT_GMIN).collect();
    ladder.sort_by(|a, b| a.0.total_cmp(&b.0));
    for start in 0..ladder.len() {
        for end in start + 2..ladder.len() {
            if ladder[end].0 >= 10.0 * ladder[start].0 {
                let chosen: Vec<(f64, f64)> = ladder[start..=end].to_vec();
                return Some(fit(&chosen));
            }
        }
    }
    None
}

fn fit(points: &[(f64, f64)]) -> (f64, f64) {
    let count = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / count;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / count;
    let slope = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum::<f64>()
        / points.iter().map(|p| (p.0 - mean_x).powi(2)).sum::<f64>();
    let at = |x: f64| mean_y + slope * (x - mean_x);
    let value = at(DEFAULT_GMIN);
    let residual = points.iter().map(|p| (p.1 - at(p.0)).abs()).fold(0.0, f64::max);
    (value, residual / value.abs())
}

/// How far a figure lies from its reference, in per cent of the allowance.
fn shift_share(name: &str, value: f64, reference: f64, residual: f64) -> f64 {
    let allowance = if name == "capacitance" {
        SHIFT_PCT / 100.0 * reference.abs()
    } else {
        (SHIFT_PCT / 100.0 * reference.abs()).max(SHIFT_FLOOR_NS)
    };
    ((value - reference).abs() + residual * reference.abs()) / allowance * 100.0
}

impl Probe {
    fn cell(&self) -> Option<&'static str> {
        match self {
            Probe::Arc { cell, .. } | Probe::Charge { cell, .. } => Some(cell.name),
            Probe::Diode => None,
        }
    }
}

/// How one candidate did on one cell's decks at one corner.
struct Judgement {
    finished: usize,
    required: usize,
    points: usize,
    cpu_s: f64,
    worst: Option<(f64, String)>,
    unjudged: usize,
}

impl Judgement {
    fn adopted(&self) -> bool {
        self.finished == self.required
            && self.unjudged == 0
            && self.worst.as_ref().is_none_or(|(share, _)| *share <= 100.0)
    }
}

fn judge(
    results: &BTreeMap<Key, Result<Finished, String>>,
    probes: &[&Probe],
    corner: &str,
    index: usize,
) -> Judgement {
    let candidate = &CANDIDATES[index];
    let mut judgement =
        Judgement { finished: 0, required: probes.len(), points: 0, cpu_s: 0.0, worst: None, unjudged: 0 };
    for probe in probes {
        let own = results[&(corner.to_string(), candidate.label.to_string(), probe.label())].as_ref().ok();
        // A settled deck is its autostop twin run on past the last crossing, so its
        // figures are judged against the twin's references.
        let twin = match probe {
            Probe::Arc { cell, arc, edge, slowest, settle: true } => {
                Probe::Arc { cell, arc: *arc, edge: *edge, slowest: *slowest, settle: false }.label()
            }
            _ => probe.label(),
        };
        let run_of =
            |other: &Candidate| results[&(corner.to_string(), other.label.to_string(), twin.clone())].as_ref().ok();
        let Some(run) = own else { continue };
        judgement.finished += 1;
        judgement.points += run.points;
        judgement.cpu_s += run.cpu_s;
        for (name, value) in run.figures.iter().filter(|(name, _)| *name != "last_crossing") {
            let found = if candidate.gmin == DEFAULT_GMIN {
                CANDIDATES[..index]
                    .iter()
                    .filter(|other| other.gmin == DEFAULT_GMIN)
                    .find_map(&run_of)
                    .map(|tighter| (tighter.figures[name], 0.0))
            } else {
                let tightest = CANDIDATES
                    .iter()
                    .filter(|other| other.gmin == DEFAULT_GMIN)
                    .find_map(&run_of)
                    .map(|run| (DEFAULT_GMIN, run.figures[name]));
                let ladder = CANDIDATES
                    .iter()
                    .filter(|other| other.gmin > DEFAULT_GMIN && other.recipe.max_step == candidate.recipe.max_step)
                    .filter_map(|other| run_of(other).map(|run| (other.gmin, run.figures[name])));
                let values: Vec<(f64, f64)> = tightest.into_iter().chain(ladder).collect();
                reference(&values)
            };
            let Some((reference, residual)) = found else {
                judgement.unjudged += 1;
                continue;
            };
            let share = shift_share(name, *value, reference, residual);
            if judgement.worst.as_ref().is_none_or(|(current, _)| share > *current) {
                judgement.worst = Some((share, format!("{} {name}", probe.label())));
            }
        }
    }
    judgement
}

/// The cells and corners at which each candidate is adopted, by candidate index.
fn adoptions(
    kit: &Kit,
    probes: &[Probe],
    results: &BTreeMap<Key, Result<Finished, String>>,
) -> Vec<Vec<(String, String)>> {
    let mut adopted = vec![Vec::new(); CANDIDATES.len()];
    for (index, list) in adopted.iter_mut().enumerate() {
        for corner in &kit.corners {
            for cell in BUILT.iter() {
                let decks: Vec<&Probe> = probes.iter().filter(|probe| probe.cell() == Some(cell.name)).collect();
                if judge(results, &decks, &corner.name, index).adopted() {
                    list.push((corner.name.clone(), cell.name.to_string()));
                }
            }
        }
    }
    adopted
}

fn write_report(kit: &Kit, probes: &[Probe], results: &BTreeMap<Key, Result<Finished, String>>) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Deck recipe study\n")?;
    writeln!(
        out,
        "This report is generated by `cargo run --release -- recipe` (src/char/recipe.rs). Do not edit it by hand.\n"
    )?;
    writeln!(
        out,
        "Each candidate ran the same {} decks at each of the kit's {} io corners, and doc/deck-recipe.md explains \
         the list. The candidates are listed tightest first. A figure's reference is the same deck under the first \
         candidate before it that finished with ngspice's default gmin. A candidate with a raised gmin is judged \
         against the tightest default-gmin run, or, where none finished, against a straight line in gmin through \
         three finishing gmin values of the same time step that span a decade, taken to the default gmin. A shift \
         is the distance to the reference plus any fit residual, given as a share of the allowance ({}% of the \
         figure, and no less than {} ps for a time). A candidate is adopted for a cell at a corner when every deck \
         of that cell finishes there and every figure has a reference within the allowance. The one-diode deck \
         shows the cause and is not judged.\n",
        probes.len(),
        kit.corners.len(),
        SHIFT_PCT,
        SHIFT_FLOOR_NS * 1000.0
    )?;

    writeln!(out, "## Candidates\n")?;
    writeln!(out, "| candidate | options | largest time step (ps) |\n|---|---|---|")?;
    for candidate in &CANDIDATES {
        let options = if candidate.recipe.options.is_empty() { "(ngspice defaults)" } else { candidate.recipe.options };
        writeln!(out, "| {} | {} | {} |", candidate.label, options, candidate.recipe.max_step * 1e12)?;
    }
    writeln!(out)?;

    for (index, candidate) in CANDIDATES.iter().enumerate() {
        writeln!(out, "## {}\n", candidate.label)?;
        writeln!(
            out,
            "| corner | cell | finished | accepted points | CPU s | worst shift (% of allowance) | worst figure | adopted |\n|---|---|---|---|---|---|---|---|"
        )?;
        for corner in &kit.corners {
            for cell in BUILT.iter() {
                let decks: Vec<&Probe> = probes.iter().filter(|probe| probe.cell() == Some(cell.name)).collect();
                let judgement = judge(results, &decks, &corner.name, index);
                let (share, figure) = match &judgement.worst {
                    Some((share, figure)) => (format!("{share:.0}"), figure.clone()),
                    None => ("none".to_string(), String::new()),
                };
                let share = if judgement.unjudged > 0 {
                    format!("{share}; {} figures without a reference", judgement.unjudged)
                } else {
                    share
                };
                writeln!(
                    out,
                    "| {} | {} | {} of {} | {} | {:.0} | {share} | {figure} | {} |",
                    corner.name,
                    cell.name,
                    judgement.finished,
                    judgement.required,
                    judgement.points,
                    judgement.cpu_s,
                    if judgement.adopted() { "yes" } else { "no" }
                )?;
            }
        }
        writeln!(out)?;

        // Failures, one line per corner and way of ending
        let mut endings: BTreeMap<(String, String), Vec<String>> = BTreeMap::new();
        for corner in &kit.corners {
            for probe in probes {
                let key = (corner.name.clone(), candidate.label.to_string(), probe.label());
                if let Err(error) = &results[&key] {
                    endings.entry((corner.name.clone(), ending(error))).or_default().push(probe.label());
                }
            }
        }
        if !endings.is_empty() {
            writeln!(out, "| corner | decks that did not finish | how they ended |\n|---|---|---|")?;
            for ((corner, how), decks) in &endings {
                writeln!(out, "| {corner} | {} | {how} |", decks.len())?;
            }
            writeln!(out)?;
        }
    }

    writeln!(out, "## Outcome\n")?;
    let adopted = adoptions(kit, probes, results);
    let chosen = (0..CANDIDATES.len())
        .filter(|index| !adopted[*index].is_empty())
        .max_by(|a, b| adopted[*a].len().cmp(&adopted[*b].len()).then(b.cmp(a)));
    match chosen {
        None => writeln!(out, "No candidate was adopted for any cell at any corner.")?,
        Some(index) => {
            writeln!(out, "| candidate | adopted for |\n|---|---|")?;
            for (other, list) in adopted.iter().enumerate().filter(|(_, list)| !list.is_empty()) {
                let pairs: Vec<String> = list.iter().map(|(corner, cell)| format!("{cell} at {corner}")).collect();
                writeln!(out, "| {} | {} |", CANDIDATES[other].label, pairs.join(", "))?;
            }
            writeln!(
                out,
                "\nThe candidate adopted for the most cells and corners, the tighter on a tie, is {}. The library \
                 is built with it for the cells and corners it is adopted for, and every other cell and corner \
                 stands in signoff/pending.",
                CANDIDATES[index].label
            )?;
        }
    }
    Ok(out)
}

/// How a failed run ended, without the figures that differ from run to run.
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
        return "not run, its autostop twin did not finish".to_string();
    }
    error.split(": ").last().unwrap_or(error).replace('|', "/").trim().to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reference_prefers_the_default_run() {
        let values = [(DEFAULT_GMIN, 5.0), (1e-9, 5.1), (1e-8, 5.2)];
        assert_eq!(reference(&values), Some((5.0, 0.0)));
    }

    #[test]
    fn reference_extrapolates_a_straight_line() {
        let line = |gmin: f64| 2.0 + 1e7 * gmin;
        let values = [(1e-9, line(1e-9)), (3e-9, line(3e-9)), (1e-8, line(1e-8))];
        let (value, residual) = reference(&values).unwrap();
        assert!((value - line(DEFAULT_GMIN)).abs() < 1e-12);
        assert!(residual < 1e-12);
    }

    #[test]
    fn reference_needs_a_decade() {
        assert_eq!(reference(&[(1e-9, 1.0), (3e-9, 1.1), (5e-9, 1.2)]), None);
        assert_eq!(reference(&[(1e-9, 1.0), (1e-8, 1.1)]), None);
    }

    #[test]
    fn outcomes_read_back() {
        let mut results: BTreeMap<Key, Result<Finished, String>> = BTreeMap::new();
        let key = |probe: &str| ("typ".to_string(), "t50".to_string(), probe.to_string());
        let figures = BTreeMap::from([("delay".to_string(), 1.25), ("transition".to_string(), 0.5)]);
        results.insert(key("a deck"), Ok(Finished { figures, points: 120, cpu_s: 0.25 }));
        results.insert(key("another deck"), Err("halted past the deck's limit".to_string()));
        let again = load(&save(&results)).unwrap();
        assert_eq!(format!("{again:?}"), format!("{results:?}"));
    }

    #[test]
    fn garbled_outcomes_fail() {
        assert!(load("typ\tt50\ta deck\tok\tpoints=1 delay=1\n").is_err());
        assert!(load("typ\tt50\ta deck\tmaybe\tpoints=1 cpu_s=1\n").is_err());
        assert!(load("typ\tt50\ta deck\tok\tpoints=1 cpu_s=1 delay=x\n").is_err());
        assert!(load("typ\tt50\ta deck\n").is_err());
        let line = "typ\tt50\ta deck\tfailed\tstalled\n";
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

    #[test]
    fn shift_counts_the_residual() {
        assert!((shift_share("capacitance", 1.01, 1.0, 0.0) - 100.0).abs() < 1e-9);
        assert!(shift_share("capacitance", 1.005, 1.0, 0.006) > 100.0);
        assert!((shift_share("delay", 0.0104, 0.01, 0.0) - 100.0).abs() < 1e-6);
    }
}
