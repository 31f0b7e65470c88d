use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::char::cells::CHARACTERISED;
use crate::char::model::{Column, DriverState, IbisFile, IbisModel, IvKind, IvTable};
use crate::kit::{Kit, netlist};
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Outcome, Runner};

const TEMPLATE: &str = include_str!("../../templates/iv_recheck.sp");

/// A table value may miss the transistor pad by this share of the pad's current, in per
/// cent, or by BOUND_FLOOR, whichever is larger.
pub const BOUND_PCT: f64 = 2.0;
pub const BOUND_FLOOR: f64 = 50e-6;

/// The seed of the voltage draw. Another seed draws other voltages.
pub const SEED: u64 = 0x1b15_0016_d1a5_eed5;

pub const COMMAND: &str = "cargo run --release -- check";

/// The folder under build/runs that holds the sweeps.
const RUNS: &str = "iv-recheck";

/// The notes by which ngspice 45 starts each fallback after plain Newton iteration fails.
pub const STEPPING_NOTES: [(&str, &str); 5] = [
    ("Note: Starting dynamic gmin stepping", "gmin stepping"),
    ("Note: Starting true gmin stepping", "gmin stepping"),
    ("Note: Starting spice3 gmin stepping", "gmin stepping"),
    ("Note: Starting source stepping", "source stepping"),
    ("Note: Transient op started", "transient operating point"),
];

impl IvKind {
    fn is_clamp(self) -> bool {
        matches!(self, IvKind::GndClamp | IvKind::PowerClamp)
    }

    fn other_clamp(self) -> IvKind {
        match self {
            IvKind::GndClamp => IvKind::PowerClamp,
            _ => IvKind::GndClamp,
        }
    }

    /// What the table is compared with.
    pub fn reference(self) -> &'static str {
        match self {
            IvKind::Pulldown => "I_low - I_off",
            IvKind::Pullup => "I_high - I_off",
            IvKind::GndClamp | IvKind::PowerClamp => "I_off, both clamps summed",
        }
    }
}

/// SplitMix64, small enough to keep here, so that the draw needs no crate and stays the
/// same on every run.
pub struct Draw(u64);

impl Draw {
    /// The stream of one table and column. It depends on their names alone, so the order
    /// of models in the file does not move a draw.
    pub fn new(model: &str, kind: IvKind, column: Column) -> Draw {
        let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
        for byte in format!("{model} {} {}", kind.keyword(), column.name()).bytes() {
            hash ^= u64::from(byte);
            hash = hash.wrapping_mul(0x0100_0000_01b3);
        }
        Draw(SEED ^ hash)
    }

    pub fn next_u64(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut mixed = self.0;
        mixed = (mixed ^ (mixed >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        mixed = (mixed ^ (mixed >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        mixed ^ (mixed >> 31)
    }
}

/// Whole millivolts of `volts`, when it lies within a nanovolt of one.
fn whole_millivolts(volts: f64) -> Option<i32> {
    let millivolts = volts * 1000.0;
    ((millivolts - millivolts.round()).abs() < 1e-6).then(|| millivolts.round() as i32)
}

/// One whole millivolt strictly inside each interval between rows, drawn from `draw`.
pub fn draw_voltages(voltages: &[f64], draw: &mut Draw) -> Result<Vec<i32>> {
    let mut drawn = Vec::new();
    for pair in voltages.windows(2) {
        let low = whole_millivolts(pair[0]).map_or((pair[0] * 1000.0).ceil() as i32, |at| at + 1);
        let high = whole_millivolts(pair[1]).map_or((pair[1] * 1000.0).floor() as i32, |at| at - 1);
        ensure!(low <= high, "no whole millivolt lies between the rows at {} V and {} V", pair[0], pair[1]);
        let choices = (high - low + 1) as u64;
        drawn.push(low + (draw.next_u64() % choices) as i32);
    }
    Ok(drawn)
}

/// The table's value at `voltage`, straight between the rows around it, or None outside
/// its rows.
pub fn interpolate(voltages: &[f64], currents: &[f64], voltage: f64) -> Option<f64> {
    if voltages.len() < 2 || currents.len() != voltages.len() {
        return None;
    }
    if !(voltages[0] <= voltage && voltage <= voltages[voltages.len() - 1]) {
        return None;
    }
    let upper = voltages.partition_point(|row| *row < voltage).max(1);
    let (v0, v1) = (voltages[upper - 1], voltages[upper]);
    let (i0, i1) = (currents[upper - 1], currents[upper]);
    Some(i0 + (i1 - i0) * (voltage - v0) / (v1 - v0))
}

/// A table must hold two or more rows in rising order and every column in full.
pub fn check_table(model: &str, kind: IvKind, table: &IvTable) -> Result<()> {
    let voltages = &table.voltages;
    ensure!(voltages.len() >= 2, "{model} {} holds {} rows, fewer than two", kind.keyword(), voltages.len());
    ensure!(
        voltages.iter().all(|voltage| voltage.is_finite()) && voltages.windows(2).all(|pair| pair[0] < pair[1]),
        "{model} {}: the voltages do not rise from row to row",
        kind.keyword()
    );
    for column in Column::ALL {
        let currents = &table.currents[column as usize];
        ensure!(
            currents.len() == voltages.len(),
            "{model} {}: the {} column holds {} values for {} rows",
            kind.keyword(),
            column.name(),
            currents.len(),
            voltages.len()
        );
        if let Some(row) = currents.iter().position(|current| !current.is_finite()) {
            bail!("{model} {}: the {} column holds no number at {} V", kind.keyword(), column.name(), voltages[row]);
        }
    }
    Ok(())
}

/// A driver current with its sign: the state and the pad voltage in mV.
pub type Term = (f64, DriverState, i32);

/// A point and the driver currents that its table value stands for.
pub type Planned = (Point, Vec<Term>);

/// One drawn voltage of one table and column.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub model: String,
    pub kind: IvKind,
    pub column: Column,
    /// In the table's own reference, in mV.
    pub voltage: i32,
    /// The column's iovdd, in mV.
    pub vcc: i32,
}

impl Point {
    pub fn pad(&self) -> i32 {
        if self.kind.from_vcc() { self.vcc - self.voltage } else { self.voltage }
    }

    pub fn volts(&self) -> f64 {
        f64::from(self.voltage) / 1000.0
    }

    /// Whether a clamp point lies past the other clamp table's rows, where no sum of the
    /// two can be formed.
    pub fn alone(&self, model: &IbisModel) -> bool {
        if !self.kind.is_clamp() {
            return false;
        }
        let other = self.kind.other_clamp();
        let table = other.table(model).expect("every model holds both clamp tables");
        let image = f64::from(if other.from_vcc() { self.vcc - self.pad() } else { self.pad() }) / 1000.0;
        interpolate(&table.voltages, &table.currents[self.column as usize], image).is_none()
    }

    /// The driver currents whose sum, each with its sign, the table value stands for.
    /// Past the other clamp table's rows a clamp table stands for its own share of I_off
    /// under the split that the tables are written with: [GND Clamp] holds I_off up to
    /// Vcc and I_off(Vcc) above it, and [POWER Clamp] holds the rest.
    pub fn terms(&self, model: &IbisModel) -> Vec<Term> {
        let pad = self.pad();
        match (self.kind, self.alone(model)) {
            (IvKind::Pulldown, _) => vec![(1.0, DriverState::Low, pad), (-1.0, DriverState::Off, pad)],
            (IvKind::Pullup, _) => vec![(1.0, DriverState::High, pad), (-1.0, DriverState::Off, pad)],
            (_, false) => vec![(1.0, DriverState::Off, pad)],
            (IvKind::GndClamp, true) => vec![(1.0, DriverState::Off, pad.min(self.vcc))],
            (IvKind::PowerClamp, true) if pad >= self.vcc => {
                vec![(1.0, DriverState::Off, pad), (-1.0, DriverState::Off, self.vcc)]
            }
            (IvKind::PowerClamp, true) => Vec::new(),
        }
    }

    /// The file's figure at the point: the table between its rows, or both clamp tables
    /// summed at the same pad voltage.
    pub fn table_figure(&self, model: &IbisModel) -> Result<f64> {
        let column = self.column as usize;
        let at = |kind: IvKind, pad: i32| -> Result<f64> {
            let table = kind.table(model).ok_or_else(|| anyhow!("{} has no {}", model.name, kind.keyword()))?;
            let volts = f64::from(if kind.from_vcc() { self.vcc - pad } else { pad }) / 1000.0;
            interpolate(&table.voltages, &table.currents[column], volts)
                .ok_or_else(|| anyhow!("{} {} holds no row around {volts} V", model.name, kind.keyword()))
        };
        let own = at(self.kind, self.pad())?;
        if self.kind.is_clamp() && !self.alone(model) {
            return Ok(own + at(self.kind.other_clamp(), self.pad())?);
        }
        Ok(own)
    }
}

/// A table value and the transistor pad's figure at one point.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub point: Point,
    pub table: f64,
    /// NaN where a run that it needs did not solve.
    pub transistor: f64,
    pub alone: bool,
}

impl Comparison {
    pub fn bound(&self) -> f64 {
        (BOUND_PCT / 100.0 * self.transistor.abs()).max(BOUND_FLOOR)
    }

    /// The miss as a share of the bound, where 1 lies on it. NaN where the point is unsolved.
    pub fn share(&self) -> f64 {
        (self.table - self.transistor).abs() / self.bound()
    }

    pub fn passes(&self) -> bool {
        self.share() <= 1.0
    }
}

/// The comparisons of one model, table and column.
#[derive(Clone, Debug)]
pub struct Group {
    pub model: String,
    pub kind: IvKind,
    pub column: Column,
    pub comparisons: Vec<Comparison>,
}

impl Group {
    /// The comparison that misses by the largest share, with an unsolved one first of all.
    pub fn worst(&self) -> Option<&Comparison> {
        super::largest(&self.comparisons, Comparison::share)
    }
}

/// What the recheck needs to know of a cell from the kit's netlist.
#[derive(Clone, Debug)]
pub struct Pad {
    pub cell: String,
    pub ports: Vec<String>,
    pub enable: bool,
    pub drives: bool,
}

impl Pad {
    pub fn read(netlist_text: &str, cell: &str) -> Result<Pad> {
        let ports = netlist::ports(netlist_text, cell)?;
        let has = |name: &str| ports.iter().any(|port| port == name);
        ensure!(has("pad"), "the kit's {cell} has no pad port");
        let (enable, drives) = (has("c2p_en"), has("c2p"));
        let pad = Pad { cell: cell.to_string(), ports, enable, drives };

        // A source on a node that the cell does not have would make a node of its own and
        // leave the driver on, so the nets must be there by name.
        if pad.drives && !pad.enable {
            let text = netlist::extract(netlist_text, cell)?;
            let body = text.rsplit(".subckt").next().unwrap_or_default();
            for net in ["ngate", "pgate"] {
                ensure!(
                    body.split_whitespace().any(|word| word.eq_ignore_ascii_case(net)),
                    "the kit's {cell} has no net {net} to turn its driver off by"
                );
            }
        }
        Ok(pad)
    }

    pub fn states(&self) -> &'static [DriverState] {
        if self.drives { &[DriverState::High, DriverState::Low, DriverState::Off] } else { &[DriverState::Off] }
    }

    /// The sources that set the driver's state.
    pub fn ties(&self, state: DriverState, vdd: f64) -> String {
        let level = |high: bool| if high { format!("{vdd}") } else { "0".to_string() };
        let mut lines = Vec::new();
        if self.drives {
            lines.push(format!("Vc2p c2p 0 {}", level(state == DriverState::High)));
        }
        if self.enable {
            lines.push(format!("Vc2p_en c2p_en 0 {}", level(state != DriverState::Off)));
        }
        if self.drives && !self.enable && state == DriverState::Off {
            lines.push(
                "* This cell has no c2p_en, so we turn its driver off by holding the predriver\n\
                 * outputs ngate at iovss and pgate at iovdd. ngspice flattens the subcircuit into\n\
                 * xdut.ngate and xdut.pgate, so the sources reach them from here.\n\
                 Vforce_ngate xdut.ngate iovss 0\n\
                 Vforce_pgate xdut.pgate iovdd 0"
                    .to_string(),
            );
        }
        lines.join("\n")
    }
}

/// One DC sweep: a model's cell in one driver state at one column's corner.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct SweepKey {
    pub model: String,
    pub column: Column,
    pub state: DriverState,
}

impl SweepKey {
    pub fn label(&self) -> String {
        format!("{} {} {}", self.model, self.column.name(), self.state.name())
    }
}

/// Each column's iovdd in mV, which the file's [Voltage Range] must state.
pub fn supplies(iovdd: [f64; 3], file: &IbisFile) -> Result<[i32; 3]> {
    let mut vccs = [0; 3];
    for column in Column::ALL {
        let (stated, kit) = (file.voltage_range[column as usize], iovdd[column as usize]);
        ensure!(
            (stated - kit).abs() < 1e-9,
            "the IBIS file's [Voltage Range] gives {stated} V for {}, and iovdd at {} is {kit} V",
            column.name(),
            column.corner()
        );
        vccs[column as usize] = whole_millivolts(kit)
            .ok_or_else(|| anyhow!("iovdd of {kit} V at {} is not a whole millivolt", column.corner()))?;
    }
    Ok(vccs)
}

/// The drawn points of every table and column of the file, after checking that the file
/// holds every model, table and column that it must.
pub fn plan(file: &IbisFile, pads: &BTreeMap<String, Pad>, vccs: [i32; 3]) -> Result<Vec<Planned>> {
    for cell in &CHARACTERISED {
        let count = file.models.iter().filter(|model| model.name == cell.name).count();
        ensure!(count == 1, "the IBIS file holds {count} models of {}, not one", cell.name);
    }
    if let Some(stray) = file.models.iter().find(|model| !CHARACTERISED.iter().any(|cell| cell.name == model.name)) {
        bail!("the IBIS file holds a model {} of no characterised cell", stray.name);
    }

    let mut points = Vec::new();
    for model in &file.models {
        let pad =
            pads.get(&model.name).with_context(|| format!("the kit's netlist was not read for {}", model.name))?;
        ensure!(
            model.model_type.drives() == pad.drives,
            "{} is {} in the IBIS file, and the kit's cell {} c2p",
            model.name,
            model.model_type.ibis(),
            if pad.drives { "has" } else { "has no" }
        );
        for kind in IvKind::ALL {
            let Some(table) = kind.table(model) else {
                ensure!(!model.model_type.drives(), "{} has no {}", model.name, kind.keyword());
                continue;
            };
            ensure!(pad.drives || kind.is_clamp(), "{} holds a {} but has no driver", model.name, kind.keyword());
            check_table(&model.name, kind, table)?;
            for column in Column::ALL {
                let mut draw = Draw::new(&model.name, kind, column);
                for voltage in draw_voltages(&table.voltages, &mut draw)? {
                    let point = Point { model: model.name.clone(), kind, column, voltage, vcc: vccs[column as usize] };
                    let terms = point.terms(model);
                    points.push((point, terms));
                }
            }
        }
    }
    Ok(points)
}

/// The pad voltages that each sweep must solve, rising.
pub fn sweeps(points: &[Planned]) -> BTreeMap<SweepKey, Vec<i32>> {
    let mut voltages: BTreeMap<SweepKey, BTreeSet<i32>> = BTreeMap::new();
    for (point, terms) in points {
        for &(_, state, pad) in terms {
            let key = SweepKey { model: point.model.clone(), column: point.column, state };
            voltages.entry(key).or_default().insert(pad);
        }
    }
    voltages.into_iter().map(|(key, set)| (key, set.into_iter().collect())).collect()
}

fn volts_text(millivolts: i32) -> String {
    format!("{:.3}", f64::from(millivolts) / 1000.0)
}

/// The pad voltages in the order the sweep takes them: the sweep's own, then the last once
/// more, so that pwl() has two points and `.meas` can read a sweep of one voltage.
pub fn path(voltages: &[i32]) -> Vec<i32> {
    voltages.iter().chain(voltages.last()).copied().collect()
}

/// The deck of a sweep, which measures the current at each of `voltages`. With `first`,
/// it runs only the first points of the sweep's path and measures nothing.
pub fn deck(kit: &Kit, key: &SweepKey, pad: &Pad, voltages: &[i32], first: Option<usize>) -> Result<Deck> {
    let corner = kit.corner(key.column.corner())?;
    ensure!(!voltages.is_empty(), "the sweep {} holds no voltage", key.label());
    let path = path(voltages);
    let swept = first.unwrap_or(path.len());
    ensure!((1..=path.len()).contains(&swept), "the sweep {} has no first {swept} points", key.label());

    let mut name = format!("{RUNS}/{}/{}/{}", corner.name, key.model, key.state.name());
    let mut measured = voltages.len();
    if let Some(first) = first {
        name = format!("{name}.first-{first}");
        measured = 0;
    }
    let pairs: Vec<String> =
        path.iter().enumerate().map(|(index, millivolts)| format!("+ {index}, {}", volts_text(*millivolts))).collect();
    let measures: Vec<String> =
        (0..measured).map(|index| format!(".meas dc current_{index} find i(Vpad) at={index}")).collect();
    let expect = (0..measured).map(|index| format!("current_{index}")).collect();

    let mut values = BTreeMap::new();
    values.insert(
        "title",
        format!("{} driven {} at {}, {swept} points of {}", key.model, key.state.name(), corner.name, path.len()),
    );
    values.insert("limit", swept.to_string());
    values.insert("mos", corner.sections.mos.clone());
    values.insert("res", corner.sections.res.clone());
    values.insert("dio", corner.sections.dio.clone());
    values.insert("netlist", kit.io_netlist.display().to_string());
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("vdd", format!("{}", corner.vdd));
    values.insert("iovdd", format!("{}", corner.iovdd));
    values.insert("ties", pad.ties(key.state, corner.vdd));
    values.insert("pwl", pairs.join(",\n"));
    values.insert("ports", pad.ports.join(" "));
    values.insert("cell", pad.cell.clone());
    values.insert("last", (swept - 1).to_string());
    values.insert("measures", measures.join("\n"));
    Ok(Deck { name, text: render(TEMPLATE, &values)?, expect })
}

/// What ngspice printed of its fallbacks in one sweep.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Stepping {
    /// Each fallback that ngspice started, by name, with how often.
    pub started: BTreeMap<&'static str, usize>,
    /// The note and warning lines that name no fallback start, each once.
    pub other: BTreeSet<String>,
}

impl Stepping {
    pub fn total(&self) -> usize {
        self.started.values().sum()
    }
}

pub fn stepping(notes: &[String]) -> Stepping {
    let mut found = Stepping::default();
    for line in notes {
        match STEPPING_NOTES.iter().find(|(note, _)| line.starts_with(note)) {
            Some((_, fallback)) => *found.started.entry(fallback).or_default() += 1,
            None => {
                found.other.insert(line.clone());
            }
        }
    }
    found
}

/// A point at which a sweep started a fallback, and the fallbacks started there.
#[derive(Clone, Debug, PartialEq)]
pub struct Fallback {
    pub key: SweepKey,
    /// The point's place in its sweep's path, from 0.
    pub index: usize,
    pub path_length: usize,
    pub pad: i32,
    pub started: BTreeMap<&'static str, usize>,
}

/// The runs of the sweeps and what each solved.
#[derive(Default)]
pub struct Solved {
    pub currents: BTreeMap<(SweepKey, i32), f64>,
    pub failures: Vec<String>,
    pub stepping: Vec<(SweepKey, Stepping)>,
    pub located: Vec<Fallback>,
    pub runs: usize,
    pub points: usize,
    pub cpu_s: f64,
    /// The runs of the first points of a sweep that located its fallbacks.
    pub prefix_runs: usize,
}

/// Reads each sweep's outcome. A failed run leaves its voltages unsolved.
pub fn solved(sweeps: &BTreeMap<SweepKey, Vec<i32>>, outcomes: Vec<Result<Outcome>>) -> Solved {
    let mut solved = Solved::default();
    if outcomes.len() != sweeps.len() {
        solved.failures.push(format!("{} sweeps returned {} outcomes", sweeps.len(), outcomes.len()));
    }
    for ((key, voltages), outcome) in sweeps.iter().zip(outcomes) {
        solved.runs += 1;
        let outcome = match outcome {
            Ok(outcome) => outcome,
            Err(error) => {
                solved.failures.push(format!("the sweep {} did not solve: {error:#}", key.label()));
                continue;
            }
        };
        solved.points += outcome.points;
        solved.cpu_s += outcome.cpu_s;
        let Some(notes) = &outcome.notes else {
            solved.failures.push(format!("the sweep {} was not run afresh, so its notes are unknown", key.label()));
            continue;
        };
        if outcome.points != path(voltages).len() {
            solved.failures.push(format!(
                "the sweep {} accepted {} points for a path of {}",
                key.label(),
                outcome.points,
                path(voltages).len()
            ));
            continue;
        }
        solved.stepping.push((key.clone(), stepping(notes)));
        for (index, &millivolts) in voltages.iter().enumerate() {
            match outcome.figures.get(&format!("current_{index}")) {
                Some(&current) => {
                    solved.currents.insert((key.clone(), millivolts), current);
                }
                None => solved.failures.push(format!("the sweep {} measured nothing at index {index}", key.label())),
            }
        }
    }
    solved
}

/// The search for the points of one sweep at which ngspice started a fallback.
#[derive(Clone, Debug)]
pub struct Search {
    pub key: SweepKey,
    /// The sweep's path, as `path` gives it.
    pub voltages: Vec<i32>,
    /// The fallbacks that the sweep's first k points started, by k.
    pub prefixes: BTreeMap<usize, BTreeMap<&'static str, usize>>,
}

impl Search {
    pub fn new(key: SweepKey, voltages: Vec<i32>, whole: &Stepping) -> Search {
        let prefixes = BTreeMap::from([(0, BTreeMap::new()), (voltages.len(), whole.started.clone())]);
        Search { key, voltages, prefixes }
    }

    fn steps(&self) -> impl Iterator<Item = ((usize, usize), (usize, usize))> + '_ {
        let total = |started: &BTreeMap<&str, usize>| started.values().sum::<usize>();
        let counts: Vec<(usize, usize)> = self.prefixes.iter().map(|(k, started)| (*k, total(started))).collect();
        (1..counts.len()).map(move |at| (counts[at - 1], counts[at]))
    }

    /// The lengths still to run: the middle of each stretch over which the count of
    /// fallbacks grows and which spans more than one point. A stretch from the start
    /// first tries the sweep's first point alone, which starts from no solution and is
    /// where ngspice falls back most often.
    pub fn wanted(&self) -> Result<Vec<usize>> {
        let mut wanted = Vec::new();
        for ((low, before), (high, after)) in self.steps() {
            ensure!(
                before <= after,
                "the first {low} points of the sweep {} started {before} fallbacks and the first {high} only {after}",
                self.key.label()
            );
            if after > before && high - low > 1 {
                wanted.push(if low == 0 { 1 } else { (low + high) / 2 });
            }
        }
        Ok(wanted)
    }

    /// Each point at which the count of fallbacks grows, with the fallbacks started there.
    pub fn points(&self) -> Vec<Fallback> {
        let mut points = Vec::new();
        for ((low, before), (high, after)) in self.steps() {
            if high == low + 1 && after > before {
                let started = self.prefixes[&high]
                    .iter()
                    .map(|(fallback, count)| {
                        (*fallback, count.saturating_sub(self.prefixes[&low].get(fallback).copied().unwrap_or(0)))
                    })
                    .filter(|(_, count)| *count > 0)
                    .collect();
                points.push(Fallback {
                    key: self.key.clone(),
                    index: low,
                    path_length: self.voltages.len(),
                    pad: self.voltages[low],
                    started,
                });
            }
        }
        points
    }
}

/// Finds the points at which each sweep that printed a fallback note started it.
///
/// ngspice names no sweep point in its notes, so we run the sweep's first point alone and
/// then its first k points for k that halve the stretch over which the count of notes
/// grows. ngspice is deterministic,
/// so the first k points retrace the whole sweep's path, and the point at which the count
/// grows is the one that needed the fallback.
pub fn locate(
    kit: &Kit,
    runner: &Runner,
    pads: &BTreeMap<String, Pad>,
    sweeps: &BTreeMap<SweepKey, Vec<i32>>,
    solved: &mut Solved,
) {
    let mut searches: Vec<Search> = solved
        .stepping
        .iter()
        .filter(|(_, stepping)| stepping.total() > 0)
        .map(|(key, stepping)| Search::new(key.clone(), path(&sweeps[key]), stepping))
        .collect();

    while !searches.is_empty() {
        let mut wanted = Vec::new();
        for (index, search) in searches.iter().enumerate() {
            match search.wanted() {
                Ok(lengths) => wanted.extend(lengths.into_iter().map(|length| (index, length))),
                Err(error) => {
                    solved.failures.push(format!("{error:#}"));
                    return;
                }
            }
        }
        if wanted.is_empty() {
            break;
        }

        let mut decks = Vec::new();
        for &(index, length) in &wanted {
            let search = &searches[index];
            match deck(kit, &search.key, &pads[&search.key.model], &sweeps[&search.key], Some(length)) {
                Ok(first) => decks.push(first),
                Err(error) => {
                    solved.failures.push(format!("{error:#}"));
                    return;
                }
            }
        }
        for (&(index, length), outcome) in wanted.iter().zip(runner.run_all_fresh(&decks, "iv fallbacks")) {
            solved.prefix_runs += 1;
            let search = &mut searches[index];
            let notes = outcome.and_then(|outcome| {
                solved.cpu_s += outcome.cpu_s;
                outcome.notes.ok_or_else(|| anyhow!("the run was not fresh"))
            });
            match notes {
                Ok(notes) => {
                    search.prefixes.insert(length, stepping(&notes).started);
                }
                Err(error) => {
                    solved.failures.push(format!(
                        "the first {length} points of the sweep {} did not run again: {error:#}",
                        search.key.label()
                    ));
                    return;
                }
            }
        }
    }

    for search in searches {
        solved.located.extend(search.points());
    }
}

/// Pairs every point with the transistor pad's figure and groups them by model, table
/// and column in the file's order.
pub fn compare(file: &IbisFile, points: &[Planned], currents: &BTreeMap<(SweepKey, i32), f64>) -> Result<Vec<Group>> {
    let mut groups: Vec<Group> = Vec::new();
    for (point, terms) in points {
        let model = file.models.iter().find(|model| model.name == point.model).context("a point of no model")?;
        let mut transistor = 0.0;
        for &(sign, state, pad) in terms {
            let key = SweepKey { model: point.model.clone(), column: point.column, state };
            transistor += sign * currents.get(&(key, pad)).copied().unwrap_or(f64::NAN);
        }
        let comparison = Comparison {
            point: point.clone(),
            table: point.table_figure(model)?,
            transistor,
            alone: point.alone(model),
        };
        match groups.last_mut() {
            Some(group) if group.model == point.model && group.kind == point.kind && group.column == point.column => {
                group.comparisons.push(comparison)
            }
            _ => groups.push(Group {
                model: point.model.clone(),
                kind: point.kind,
                column: point.column,
                comparisons: vec![comparison],
            }),
        }
    }
    Ok(groups)
}

/// Each miss and each unsolved point, one line a group.
pub fn misses(groups: &[Group]) -> Vec<String> {
    let mut misses = Vec::new();
    for group in groups {
        let failing: Vec<&Comparison> = group.comparisons.iter().filter(|comparison| !comparison.passes()).collect();
        let Some(worst) = group.worst().filter(|worst| !worst.passes()) else { continue };
        let what = if worst.transistor.is_nan() {
            format!("unsolved at {} V", worst.point.volts())
        } else {
            format!(
                "worst at {} V, where the table gives {:.4e} A and the transistor pad {:.4e} A, {:.2} times the bound",
                worst.point.volts(),
                worst.table,
                worst.transistor,
                worst.share()
            )
        };
        misses.push(format!(
            "{} {} {}: {} of {} points miss, {what}",
            group.model,
            group.kind.keyword(),
            group.column.name(),
            failing.len(),
            group.comparisons.len()
        ));
    }
    misses
}

/// Every failure of the recheck: runs that did not solve or could not be read, and misses.
pub fn verdict(solved: &Solved, groups: &[Group]) -> Vec<String> {
    solved.failures.iter().cloned().chain(misses(groups)).collect()
}

/// Runs the recheck and writes its report, which says why when the recheck cannot run.
pub fn run(kit: &Kit, runner: &Runner, root: &Path, file: &IbisFile, report: &Path) -> Result<()> {
    let check = "the I-V recheck failed";
    match recheck(kit, runner, root, file) {
        Ok((text, failures)) => super::write_report(report, &text, check, &failures),
        Err(error) => {
            let text = format!("{}The recheck could not run: {error:#}.\n", heading());
            super::write_report(report, &text, check, &[format!("{error:#}")])
        }
    }
}

fn heading() -> String {
    format!(
        "# I-V recheck\n\nThis report is generated by `{COMMAND}` (src/check/iv_recheck.rs). Do not edit it by hand.\n\n"
    )
}

/// The report's text and the recheck's failures.
fn recheck(kit: &Kit, runner: &Runner, root: &Path, file: &IbisFile) -> Result<(String, Vec<String>)> {
    let netlist_text = std::fs::read_to_string(&kit.io_netlist)
        .with_context(|| format!("cannot read {}", kit.io_netlist.display()))?;
    let mut pads = BTreeMap::new();
    for model in &file.models {
        pads.insert(model.name.clone(), Pad::read(&netlist_text, &model.name)?);
    }
    let mut iovdd = [0.0; 3];
    for column in Column::ALL {
        iovdd[column as usize] = kit.corner(column.corner())?.iovdd;
    }
    let points = plan(file, &pads, supplies(iovdd, file)?)?;
    let sweeps = sweeps(&points);
    let decks = sweeps
        .iter()
        .map(|(key, voltages)| deck(kit, key, &pads[&key.model], voltages, None))
        .collect::<Result<Vec<_>>>()?;
    let outcomes = runner.run_all_fresh(&decks, "iv recheck");
    let mut solved = solved(&sweeps, outcomes);
    locate(kit, runner, &pads, &sweeps, &mut solved);
    let groups = compare(file, &points, &solved.currents)?;

    let root = std::fs::canonicalize(root).with_context(|| format!("cannot find {}", root.display()))?;
    let runs = runner.build.join("runs").join(RUNS);
    let runs = runs.strip_prefix(&root).unwrap_or(&runs);
    Ok((write(kit, file, &groups, &solved, runs)?, verdict(&solved, &groups)))
}

/// The report's section on rows and ramps that are not in the order IBIS expects.
fn order(file: &IbisFile) -> Result<String> {
    let mut text = "\n## Order of the columns\n\n".to_string();
    writeln!(
        text,
        "IBIS expects min to hold the weakest current and the slowest ramp, and max the strongest and the fastest. \
         The rows and edges below are not in that order. The file holds them as measured, and the recheck does not \
         fail on them. Voltages are in each table's own reference. Rows where no column carries {} uA are left \
         out, since the I-V bound does not resolve them.\n",
        BOUND_FLOOR * 1e6
    )?;
    writeln!(text, "| model | table | rows out of order | lowest (V) | highest (V) |\n|---|---|---:|---:|---:|")?;
    let mut any = false;
    for model in &file.models {
        for kind in IvKind::ALL {
            let Some(table) = kind.table(model) else { continue };
            let rows = table.misordered(BOUND_FLOOR);
            let (Some(lowest), Some(highest)) = (rows.first(), rows.last()) else { continue };
            any = true;
            writeln!(
                text,
                "| {} | {} | {} of {} | {lowest:.3} | {highest:.3} |",
                model.name,
                kind.keyword(),
                rows.len(),
                table.voltages.len()
            )?;
        }
    }
    if !any {
        writeln!(text, "| every model | every table | none | | |")?;
    }
    let ramps: Vec<String> = file
        .models
        .iter()
        .filter_map(|model| model.ramp.as_ref().map(|ramp| (model, ramp.misordered())))
        .filter(|(_, edges)| !edges.is_empty())
        .map(|(model, edges)| format!("the {} of {}", edges.join(" and "), model.name))
        .collect();
    if ramps.is_empty() {
        writeln!(text, "\nEvery [Ramp] of the file is in that order.")?;
    } else {
        writeln!(text, "\nThese [Ramp] edges are not in that order: {}.", ramps.join(", "))?;
    }
    Ok(text)
}

/// The report's text.
pub fn write(kit: &Kit, file: &IbisFile, groups: &[Group], solved: &Solved, runs: &Path) -> Result<String> {
    let mut text = heading();
    writeln!(
        text,
        "The recheck compares the I-V tables of the IBIS file {}, as our reader parses it, with fresh DC operating \
         points of the transistor pad. The runs include the kit's own netlist {} by its path, with sub! declared \
         global and tied to iovss in the deck. Each column runs at its own corner: typ at {}, min at {} and max at \
         {}.\n",
        file.file_name,
        kit.io_netlist.display(),
        Column::Typ.corner(),
        Column::Min.corner(),
        Column::Max.corner()
    )?;

    writeln!(text, "## Method\n")?;
    writeln!(
        text,
        "For every table and column we draw one voltage, a whole millivolt, strictly inside every interval between \
         rows. The draw is a SplitMix64 stream of our own with the fixed seed {SEED:#x}, mixed with the names of the \
         model, table and column, so it is the same on every run. The voltage is in the table's own reference, the \
         pad voltage for [Pulldown] and [GND Clamp] and Vcc minus the pad voltage for [Pullup] and [POWER Clamp].\n"
    )?;
    writeln!(
        text,
        "Each model, column and driver state is one DC sweep. The driver is driven high with c2p and c2p_en at vdd, \
         driven low with c2p at 0 and c2p_en at vdd, and off with c2p_en at 0. The cells without c2p_en are turned \
         off by holding their predriver nodes ngate at iovss and pgate at iovdd. The sweep steps an index by one and \
         the pad follows it through pwl(), so that every sweep point is the operating point at one drawn pad voltage. \
         `.meas dc find at=` reads the current at each index, positive into the pad.\n"
    )?;
    writeln!(
        text,
        "[Pulldown] is compared with I_low - I_off and [Pullup] with I_high - I_off, both at the pad voltage. The \
         two clamp tables are summed at the pad voltage and compared with I_off, at the voltages drawn in either \
         table. Where a drawn voltage lies past the other clamp table's rows, the table is compared alone with its \
         share of I_off under the split of the section \"I-V tables\" of \"wholepad architecture\". Each table is linear between its rows. A point passes within \
         {BOUND_PCT}% of the transistor figure or {} uA, whichever is larger, and a share of 100% lies on that bound. \
         Any miss, missing table or column, or unsolved point fails the recheck.\n",
        BOUND_FLOOR * 1e6
    )?;

    writeln!(text, "## Results\n")?;
    writeln!(
        text,
        "| model | table | compared with | column | points | compared alone | worst share of the bound | at (V, table reference) | table (A) | transistor (A) |"
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    for group in groups {
        let Some(worst) = group.worst() else { continue };
        let alone = group.comparisons.iter().filter(|comparison| comparison.alone).count();
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {:.3} | {:.4e} | {:.4e} |",
            group.model,
            group.kind.keyword(),
            group.kind.reference(),
            group.column.name(),
            group.comparisons.len(),
            alone,
            if worst.transistor.is_nan() { "unsolved".to_string() } else { format!("{:.1}%", worst.share() * 100.0) },
            worst.point.volts(),
            worst.table,
            worst.transistor
        )?;
    }

    text.push_str(&order(file)?);

    writeln!(text, "\n## Convergence\n")?;
    writeln!(
        text,
        "Each deck states `.options itl1=100 itl2=100`, the least that ngspice 45 uses, and ngspice's own fallbacks \
         are left at their defaults. A sweep point that misses itl2 iterations from the last point's solution runs \
         an operating point again, which falls back to gmin stepping, source stepping and then the transient \
         operating point. ngspice prints `Note: Starting dynamic gmin stepping`, `Note: Starting true gmin \
         stepping`, `Note: Starting source stepping` or `Note: Transient op started` as each fallback begins. We read \
         these lines from the output of every run. ngspice names no sweep point in them. For a sweep that printed one, we run its \
         first point alone, which starts from no solution, and then its first k points for k that halve the stretch \
         over which the count of notes grows. ngspice is deterministic, so these runs retrace the sweep's path, and \
         the point at which the count grows is the one that needed the fallback.\n"
    )?;
    if solved.located.is_empty() {
        writeln!(
            text,
            "No sweep printed any of these notes, so every point solved by Newton iteration from the last point's \
             solution or from the cold start of its sweep.\n"
        )?;
    } else {
        writeln!(
            text,
            "These points needed a fallback. {} runs of the first points of their sweeps located them.\n",
            solved.prefix_runs
        )?;
        writeln!(text, "| sweep | point | pad voltage (V) | fallbacks started |\n|---|---|---|---|")?;
        for fallback in &solved.located {
            let started: Vec<String> = fallback
                .started
                .iter()
                .map(|(name, count)| if *count == 1 { name.to_string() } else { format!("{name} {count} times") })
                .collect();
            writeln!(
                text,
                "| {} | {} of {} | {} | {} |",
                fallback.key.label(),
                fallback.index + 1,
                fallback.path_length,
                volts_text(fallback.pad),
                started.join(", ")
            )?;
        }
        writeln!(text)?;
    }
    let other: BTreeSet<&String> = solved.stepping.iter().flat_map(|(_, stepping)| &stepping.other).collect();
    if !other.is_empty() {
        writeln!(text, "The runs also printed these notes and warnings.\n")?;
        for line in other {
            writeln!(text, "    {line}")?;
        }
        writeln!(text)?;
    }

    writeln!(text, "## Runs\n")?;
    writeln!(
        text,
        "{} sweeps ran afresh, without the cache, and accepted {} points. With the {} runs that located fallbacks \
         they took {:.1} s of ngspice CPU, loading the kit included. Their decks and ngspice's logs are in {}.",
        solved.runs,
        solved.points,
        solved.prefix_runs,
        solved.cpu_s,
        runs.display()
    )?;
    if !solved.failures.is_empty() {
        writeln!(text, "\n## Failures\n")?;
        for failure in &solved.failures {
            writeln!(text, "- {failure}")?;
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::model::{ModelType, Ramp};

    const VCCS: [i32; 3] = [3300, 3000, 3600];

    fn point(kind: IvKind, voltage: i32) -> Point {
        Point { model: "sg13g2_IOPadOut4mA".to_string(), kind, column: Column::Typ, voltage, vcc: 3300 }
    }

    fn comparison(table: f64, transistor: f64) -> Comparison {
        Comparison { point: point(IvKind::Pulldown, 1000), table, transistor, alone: false }
    }

    #[test]
    fn two_per_cent_above_the_floor() {
        // 2% of 10 mA is 200 uA, above the 50 uA floor.
        assert!(comparison(10.0e-3 + 199e-6, 10.0e-3).passes());
        assert!(!comparison(10.0e-3 + 201e-6, 10.0e-3).passes());
        assert!(comparison(-10.0e-3 - 199e-6, -10.0e-3).passes());
        assert!(!comparison(-10.0e-3 - 201e-6, -10.0e-3).passes());
    }

    #[test]
    fn fifty_microamps_below_it() {
        // 2% of 1 mA is 20 uA, so the floor of 50 uA holds.
        assert!(comparison(1.0e-3 + 49.9e-6, 1.0e-3).passes());
        assert!(!comparison(1.0e-3 + 50.1e-6, 1.0e-3).passes());
        assert!(comparison(-49.9e-6, 0.0).passes());
        assert!(!comparison(-50.1e-6, 0.0).passes());
    }

    #[test]
    fn an_unsolved_point_never_passes() {
        assert!(!comparison(1.0e-3, f64::NAN).passes());
        assert!(comparison(1.0e-3, f64::NAN).share().is_nan());
    }

    fn group(comparisons: Vec<Comparison>) -> Group {
        Group { model: "sg13g2_IOPadOut4mA".to_string(), kind: IvKind::Pulldown, column: Column::Typ, comparisons }
    }

    #[test]
    fn the_worst_miss_in_either_order() {
        let mut small = comparison(1.0e-3 + 80e-6, 1.0e-3);
        small.point.voltage = 500;
        let mut large = comparison(1.0e-3 + 120e-6, 1.0e-3);
        large.point.voltage = 2500;
        for order in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let group = group(order);
            assert_eq!(group.worst().unwrap().point.voltage, 2500);
            let misses = misses(&[group]);
            assert_eq!(misses.len(), 1);
            assert!(misses[0].contains("2 of 2 points miss, worst at 2.5 V"), "{misses:?}");
        }

        let mut unsolved = comparison(1.0e-3, f64::NAN);
        unsolved.point.voltage = 700;
        for order in [vec![large.clone(), unsolved.clone()], vec![unsolved.clone(), large.clone()]] {
            let misses = misses(&[group(order)]);
            assert!(misses[0].contains("unsolved at 0.7 V"), "{misses:?}");
        }
        assert!(misses(&[group(vec![comparison(1.0e-3, 1.0e-3)])]).is_empty());
    }

    #[test]
    fn interpolates_between_rows_whose_steps_all_differ() {
        let voltages = [-1.0, 0.5, 2.0, 4.5];
        let currents = [3.0, -1.0, 2.5, 7.0];
        let near = |voltage: f64, expected: f64| {
            let value = interpolate(&voltages, &currents, voltage).unwrap();
            assert!((value - expected).abs() < 1e-12, "at {voltage} V: {value}, not {expected}");
        };
        near(0.0, 3.0 - 4.0 / 1.5);
        near(1.25, -1.0 + 3.5 / 2.0);
        near(3.0, 2.5 + 4.5 / 2.5);
        near(4.4, 2.5 + 4.5 * 2.4 / 2.5);
        near(-1.0, 3.0);
        near(0.5, -1.0);
        near(4.5, 7.0);
        assert_eq!(interpolate(&voltages, &currents, 4.5001), None);
        assert_eq!(interpolate(&voltages, &currents, -1.0001), None);
        assert_eq!(interpolate(&voltages[..1], &currents[..1], -1.0), None);
    }

    #[test]
    fn the_draw_puts_one_voltage_inside_every_interval() {
        let voltages = [-3.6, -3.45, -0.1255, 0.0, 0.002, 2.999, 3.3, 7.2];
        let drawn = draw_voltages(&voltages, &mut Draw::new("sg13g2_IOPadIn", IvKind::GndClamp, Column::Min)).unwrap();
        assert_eq!(drawn.len(), voltages.len() - 1);
        for (pair, millivolts) in voltages.windows(2).zip(&drawn) {
            let volts = f64::from(*millivolts) / 1000.0;
            assert!(pair[0] < volts && volts < pair[1], "{volts} V lies outside {pair:?}");
        }
        assert_eq!(drawn[3], 1, "the only whole millivolt between 0 and 2 mV");

        let again = draw_voltages(&voltages, &mut Draw::new("sg13g2_IOPadIn", IvKind::GndClamp, Column::Min)).unwrap();
        assert_eq!(drawn, again);
        let other = draw_voltages(&voltages, &mut Draw::new("sg13g2_IOPadIn", IvKind::GndClamp, Column::Max)).unwrap();
        assert_ne!(drawn, other);

        let error = draw_voltages(&[0.0, 0.001], &mut Draw::new("x", IvKind::GndClamp, Column::Typ)).unwrap_err();
        assert!(error.to_string().contains("no whole millivolt"), "{error:#}");
    }

    #[test]
    fn the_draw_is_fixed_across_runs() {
        // The published first output of SplitMix64 from the state 0.
        assert_eq!(Draw(0).next_u64(), 0xe220_a839_7b1d_cdaf);
        let mut draw = Draw::new("sg13g2_IOPadInOut30mA", IvKind::Pullup, Column::Typ);
        let first = [draw.next_u64(), draw.next_u64()];
        let mut again = Draw::new("sg13g2_IOPadInOut30mA", IvKind::Pullup, Column::Typ);
        assert_eq!(first, [again.next_u64(), again.next_u64()]);
    }

    /// The driver currents of a made-up pad, piecewise linear with kinks only at rows of
    /// the tables below, so that the tables hold them exactly.
    fn current(model: &str, column: Column, state: DriverState, pad: i32) -> f64 {
        let volts = f64::from(pad) / 1000.0;
        let vcc = f64::from(VCCS[column as usize]) / 1000.0;
        let strength = 1.0 + model.len() as f64 / 100.0 + column as usize as f64 / 10.0;
        let off = 1e-3 * strength * (0.3 * volts + (volts - vcc).max(0.0) * 20.0 - volts.min(0.0) * 15.0);
        off + match state {
            DriverState::High => -8e-3 * strength * (vcc - volts),
            DriverState::Low => 12e-3 * strength * volts,
            DriverState::Off => 0.0,
        }
    }

    const ROWS: [f64; 8] = [-3.6, -1.5, 0.0, 1.5, 3.0, 3.3, 3.6, 7.2];

    fn table(value: impl Fn(Column, f64, i32) -> f64) -> IvTable {
        IvTable {
            voltages: ROWS.to_vec(),
            currents: Column::ALL
                .map(|column| ROWS.iter().map(|&volts| value(column, volts, VCCS[column as usize])).collect()),
        }
    }

    fn model(name: &str, model_type: ModelType) -> IbisModel {
        let at = |column, state, pad| current(name, column, state, pad);
        let millivolts = |volts: f64| (volts * 1000.0).round() as i32;
        let drives = model_type.drives();
        IbisModel {
            name: name.to_string(),
            model_type,
            c_comp: [1e-12; 3],
            vinl: None,
            vinh: None,
            pulldown: drives.then(|| {
                table(|column, volts, _| {
                    at(column, DriverState::Low, millivolts(volts)) - at(column, DriverState::Off, millivolts(volts))
                })
            }),
            pullup: drives.then(|| {
                table(|column, volts, vcc| {
                    let pad = vcc - millivolts(volts);
                    at(column, DriverState::High, pad) - at(column, DriverState::Off, pad)
                })
            }),
            gnd_clamp: table(|column, volts, vcc| at(column, DriverState::Off, millivolts(volts).min(vcc))),
            power_clamp: table(|column, volts, vcc| {
                let pad = vcc - millivolts(volts);
                if pad >= vcc { at(column, DriverState::Off, pad) - at(column, DriverState::Off, vcc) } else { 0.0 }
            }),
            ramp: None,
            rising: Vec::new(),
            falling: Vec::new(),
        }
    }

    fn model_type(name: &str) -> ModelType {
        match name {
            "sg13g2_IOPadIn" => ModelType::Input,
            "sg13g2_IOPadTriOut16mA" => ModelType::ThreeState,
            "sg13g2_IOPadInOut30mA" => ModelType::InputOutput,
            _ => ModelType::Output,
        }
    }

    fn file() -> IbisFile {
        IbisFile {
            file_name: "wholepad_sg13g2_io.ibs".to_string(),
            file_rev: "0.1".to_string(),
            component: "wholepad_sg13g2_io".to_string(),
            manufacturer: "IHP".to_string(),
            comment: Vec::new(),
            notes: Vec::new(),
            voltage_range: [3.3, 3.0, 3.6],
            temperature_range: [25.0, 125.0, -40.0],
            models: CHARACTERISED.iter().map(|cell| model(cell.name, model_type(cell.name))).collect(),
        }
    }

    fn pads() -> BTreeMap<String, Pad> {
        CHARACTERISED
            .iter()
            .map(|cell| {
                let drives = model_type(cell.name).drives();
                let enable = model_type(cell.name).enables();
                let pad = Pad { cell: cell.name.to_string(), ports: Vec::new(), enable, drives };
                (cell.name.to_string(), pad)
            })
            .collect()
    }

    /// What the made-up pad gives each sweep, as the runner would return it.
    fn outcomes(sweeps: &BTreeMap<SweepKey, Vec<i32>>) -> Vec<Result<Outcome>> {
        sweeps
            .iter()
            .map(|(key, voltages)| {
                let figures: Vec<(String, f64)> = voltages
                    .iter()
                    .enumerate()
                    .map(|(index, &pad)| (format!("current_{index}"), current(&key.model, key.column, key.state, pad)))
                    .collect();
                let named: Vec<(&str, f64)> = figures.iter().map(|(name, value)| (name.as_str(), *value)).collect();
                Ok(Outcome { points: path(voltages).len(), notes: Some(Vec::new()), ..Outcome::measured(&named) })
            })
            .collect()
    }

    /// The failures of a recheck of `file` against the made-up pad, with `spoil` applied
    /// to the runner's outcomes.
    fn recheck(file: &IbisFile, spoil: impl Fn(&mut Vec<Result<Outcome>>)) -> Result<Vec<String>> {
        let points = plan(file, &pads(), supplies([3.3, 3.0, 3.6], file)?)?;
        let sweeps = sweeps(&points);
        let mut outcomes = outcomes(&sweeps);
        spoil(&mut outcomes);
        let solved = solved(&sweeps, outcomes);
        let groups = compare(file, &points, &solved.currents)?;
        Ok(verdict(&solved, &groups))
    }

    #[test]
    fn a_true_file_passes_and_every_table_is_drawn() {
        let file = file();
        let points = plan(&file, &pads(), VCCS).unwrap();
        // Five drivers with four tables and one input with two, seven intervals each.
        assert_eq!(points.len(), (5 * 4 + 2) * 3 * 7);
        let failures = recheck(&file, |_| {}).unwrap();
        assert!(failures.is_empty(), "{failures:?}");
    }

    #[test]
    fn rows_and_ramps_out_of_order_are_reported() {
        // Every column a copy of typ is in order.
        let mut file = file();
        for model in &mut file.models {
            for table in [&mut model.pulldown, &mut model.pullup].into_iter().flatten() {
                table.currents = [0, 0, 0].map(|_| table.currents[0].clone());
            }
            for table in [&mut model.gnd_clamp, &mut model.power_clamp] {
                table.currents = [0, 0, 0].map(|_| table.currents[0].clone());
            }
        }
        let section = order(&file).unwrap();
        assert!(section.contains("| every model | every table | none | | |"), "{section}");
        assert!(section.contains("Every [Ramp] of the file is in that order."), "{section}");

        // A min column stronger than typ in one row, and a min ramp faster than max.
        let model = file.models.iter_mut().find(|model| model.name == "sg13g2_IOPadOut16mA").unwrap();
        let table = model.pullup.as_mut().unwrap();
        let row = table.currents[0].iter().position(|current| current.abs() > 1e-3).unwrap();
        table.currents[Column::Min as usize][row] *= 2.0;
        let rise = [(0.6, 0.6e-9), (0.6, 1.2e-9), (0.6, 0.3e-9)];
        model.ramp = Some(Ramp { rise, fall: [rise[0], rise[2], rise[1]], r_load: 50.0 });
        let rows = table_rows(&file, "sg13g2_IOPadOut16mA");
        let section = order(&file).unwrap();
        assert!(section.contains(&format!("| sg13g2_IOPadOut16mA | [Pullup] | 1 of {rows} |")), "{section}");
        assert!(!section.contains("| every model |"), "{section}");
        assert!(section.contains("not in that order: the fall of sg13g2_IOPadOut16mA."), "{section}");
    }

    fn table_rows(file: &IbisFile, name: &str) -> usize {
        let model = file.models.iter().find(|model| model.name == name).unwrap();
        model.pullup.as_ref().unwrap().voltages.len()
    }

    #[test]
    fn swapped_driver_tables_fail() {
        let mut file = file();
        let model = file.models.iter_mut().find(|model| model.name == "sg13g2_IOPadInOut30mA").unwrap();
        std::mem::swap(&mut model.pulldown, &mut model.pullup);
        let failures = recheck(&file, |_| {}).unwrap();
        assert!(failures.iter().any(|failure| failure.starts_with("sg13g2_IOPadInOut30mA [Pulldown]")), "{failures:?}");
        assert!(failures.iter().any(|failure| failure.starts_with("sg13g2_IOPadInOut30mA [Pullup]")), "{failures:?}");
    }

    #[test]
    fn a_column_in_milliamperes_fails() {
        let mut file = file();
        let table = file.models[3].pulldown.as_mut().unwrap();
        for value in &mut table.currents[Column::Min as usize] {
            *value *= 1000.0;
        }
        let failures = recheck(&file, |_| {}).unwrap();
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].starts_with(&format!("{} [Pulldown] min", file.models[3].name)), "{failures:?}");
    }

    #[test]
    fn a_missing_table_fails() {
        let mut file = file();
        file.models[2].pullup = None;
        let error = recheck(&file, |_| {}).unwrap_err();
        assert!(error.to_string().contains("has no [Pullup]"), "{error:#}");

        let mut file = self::file();
        file.models.retain(|model| model.name != "sg13g2_IOPadTriOut16mA");
        let error = recheck(&file, |_| {}).unwrap_err();
        assert!(error.to_string().contains("0 models of sg13g2_IOPadTriOut16mA"), "{error:#}");
    }

    #[test]
    fn an_input_with_a_driver_table_fails() {
        let mut file = file();
        file.models[0].pulldown = file.models[1].pulldown.clone();
        let error = recheck(&file, |_| {}).unwrap_err();
        assert!(error.to_string().contains("has no driver"), "{error:#}");
    }

    #[test]
    fn a_missing_or_garbled_column_fails() {
        let mut file = file();
        file.models[1].gnd_clamp.currents[Column::Max as usize].pop();
        let error = recheck(&file, |_| {}).unwrap_err();
        assert!(error.to_string().contains("the max column holds 7 values for 8 rows"), "{error:#}");

        let mut file = self::file();
        file.models[1].power_clamp.currents[Column::Typ as usize].clear();
        assert!(recheck(&file, |_| {}).is_err());

        let mut file = self::file();
        file.models[4].pullup.as_mut().unwrap().currents[Column::Min as usize][2] = f64::NAN;
        let error = recheck(&file, |_| {}).unwrap_err();
        assert!(error.to_string().contains("no number at 0 V"), "{error:#}");

        let mut file = self::file();
        file.models[4].gnd_clamp.voltages.swap(2, 3);
        let error = recheck(&file, |_| {}).unwrap_err();
        assert!(error.to_string().contains("do not rise"), "{error:#}");
    }

    #[test]
    fn columns_must_be_the_kit_corners() {
        let mut file = file();
        file.voltage_range = [3.3, 3.6, 3.0];
        let error = recheck(&file, |_| {}).unwrap_err();
        assert!(error.to_string().contains("gives 3.6 V for min"), "{error:#}");
    }

    #[test]
    fn an_unsolved_or_garbled_run_fails() {
        let file = file();
        let failed =
            recheck(&file, |outcomes| outcomes[5] = Err(anyhow!("ngspice reported \"doAnalyses: TRAN\""))).unwrap();
        assert!(failed.iter().any(|failure| failure.contains("did not solve")), "{failed:?}");
        assert!(failed.iter().any(|failure| failure.contains("unsolved at")), "{failed:?}");

        let short = recheck(&file, |outcomes| {
            let outcome = outcomes[7].as_mut().unwrap();
            outcome.points -= 1;
        })
        .unwrap();
        assert!(short.iter().any(|failure| failure.contains("accepted")), "{short:?}");

        let cached = recheck(&file, |outcomes| outcomes[0].as_mut().unwrap().notes = None).unwrap();
        assert!(cached.iter().any(|failure| failure.contains("not run afresh")), "{cached:?}");

        let unmeasured = recheck(&file, |outcomes| {
            outcomes[9].as_mut().unwrap().figures.remove("current_0");
        })
        .unwrap();
        assert!(unmeasured.iter().any(|failure| failure.contains("measured nothing at index 0")), "{unmeasured:?}");
        assert!(unmeasured.iter().any(|failure| failure.contains("unsolved at")), "{unmeasured:?}");
    }

    #[test]
    fn clamps_past_the_other_table_are_compared_alone() {
        let file = file();
        let model = &file.models[1];
        // [GND Clamp] at 7.1 V: [POWER Clamp] would need 3.3 - 7.1 = -3.8 V, below its rows.
        let high = point(IvKind::GndClamp, 7100);
        assert!(high.alone(model));
        assert_eq!(high.terms(model), vec![(1.0, DriverState::Off, 3300)]);
        let inside = point(IvKind::GndClamp, 6800);
        assert!(!inside.alone(model));
        assert_eq!(inside.terms(model), vec![(1.0, DriverState::Off, 6800)]);

        // [POWER Clamp] at 7.0 V: the pad is at -3.7 V, below the rows of [GND Clamp].
        let low = point(IvKind::PowerClamp, 7000);
        assert!(low.alone(model));
        assert!(low.terms(model).is_empty());

        let pullup = point(IvKind::Pullup, -500);
        assert_eq!(pullup.pad(), 3800);
        assert_eq!(pullup.terms(model), vec![(1.0, DriverState::High, 3800), (-1.0, DriverState::Off, 3800)]);
    }

    #[test]
    fn stepping_notes_are_counted_by_fallback() {
        let notes: Vec<String> = [
            "Note: Starting dynamic gmin stepping",
            "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping",
            "Note: Starting source stepping",
            "Note: Transient op started",
            "Note: Transient op finished successfully",
        ]
        .map(String::from)
        .to_vec();
        let found = stepping(&notes);
        assert_eq!(found.started["gmin stepping"], 2);
        assert_eq!(found.started["source stepping"], 1);
        assert_eq!(found.started["transient operating point"], 1);
        assert_eq!(found.total(), 4);
        assert_eq!(found.other.len(), 2);
        assert_eq!(stepping(&["Note: No compatibility mode selected!".to_string()]).total(), 0);
    }

    fn key() -> SweepKey {
        SweepKey { model: "sg13g2_IOPadOut30mA".to_string(), column: Column::Min, state: DriverState::Off }
    }

    /// Runs a search to its end, with `notes` giving the fallbacks at each point of the path.
    fn search(voltages: Vec<i32>, notes: &BTreeMap<usize, &'static str>) -> Result<Vec<Fallback>> {
        let started = |length: usize| {
            let mut started = BTreeMap::new();
            for (_, fallback) in notes.range(..length) {
                *started.entry(*fallback).or_insert(0) += 1;
            }
            started
        };
        let whole = Stepping { started: started(voltages.len()), other: BTreeSet::new() };
        let mut search = Search::new(key(), voltages, &whole);
        loop {
            let wanted = search.wanted()?;
            if wanted.is_empty() {
                return Ok(search.points());
            }
            for length in wanted {
                search.prefixes.insert(length, started(length));
            }
        }
    }

    #[test]
    fn a_search_finds_each_point_that_needed_a_fallback() {
        let voltages: Vec<i32> = (0..37).map(|index| -4000 + 250 * index).collect();
        let notes = BTreeMap::from([(0, "gmin stepping"), (23, "source stepping"), (36, "gmin stepping")]);
        let found = search(voltages.clone(), &notes).unwrap();
        let places: Vec<(usize, i32)> = found.iter().map(|fallback| (fallback.index, fallback.pad)).collect();
        assert_eq!(places, vec![(0, -4000), (23, 1750), (36, 5000)]);
        assert_eq!(found[1].started, BTreeMap::from([("source stepping", 1)]));
        assert!(search(voltages.clone(), &BTreeMap::new()).unwrap().is_empty());

        let whole = Stepping { started: BTreeMap::from([("gmin stepping", 1)]), other: BTreeSet::new() };
        let mut first = Search::new(key(), voltages, &whole);
        assert_eq!(first.wanted().unwrap(), [1], "the first point alone comes first");
        first.prefixes.insert(1, BTreeMap::new());
        assert_eq!(first.wanted().unwrap(), [19], "then the middle of the rest");
    }

    #[test]
    fn a_search_whose_count_falls_fails() {
        let whole = Stepping { started: BTreeMap::from([("gmin stepping", 1)]), other: BTreeSet::new() };
        let mut search = Search::new(key(), vec![0, 100, 200, 300], &whole);
        search.prefixes.insert(2, BTreeMap::from([("gmin stepping", 2)]));
        let error = search.wanted().unwrap_err();
        assert!(error.to_string().contains("started 2 fallbacks and the first 4 only 1"), "{error:#}");
    }

    #[test]
    fn a_cell_without_enable_is_turned_off_at_its_predriver() {
        let netlist = ".subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad\n\
                       Xnclamp iovss iovdd pad ngate clamp_n\n\
                       Xpclamp iovss iovdd pad pgate clamp_p\n\
                       .ends sg13g2_IOPadOut4mA\n";
        let pad = Pad::read(netlist, "sg13g2_IOPadOut4mA").unwrap();
        assert!(pad.drives && !pad.enable);
        let off = pad.ties(DriverState::Off, 1.2);
        assert!(off.contains("Vc2p c2p 0 0\n"), "{off}");
        assert!(off.contains("Vforce_ngate xdut.ngate iovss 0\nVforce_pgate xdut.pgate iovdd 0"), "{off}");
        assert_eq!(pad.ties(DriverState::High, 1.2), "Vc2p c2p 0 1.2");

        let error = Pad::read(&netlist.replace("pgate", "pdrive"), "sg13g2_IOPadOut4mA").unwrap_err();
        assert!(error.to_string().contains("no net pgate"), "{error:#}");
    }

    #[test]
    fn enables_and_inputs_take_their_own_ties() {
        let three_state = Pad { cell: "c".to_string(), ports: Vec::new(), enable: true, drives: true };
        assert_eq!(three_state.ties(DriverState::High, 1.2), "Vc2p c2p 0 1.2\nVc2p_en c2p_en 0 1.2");
        assert_eq!(three_state.ties(DriverState::Low, 1.2), "Vc2p c2p 0 0\nVc2p_en c2p_en 0 1.2");
        assert_eq!(three_state.ties(DriverState::Off, 1.2), "Vc2p c2p 0 0\nVc2p_en c2p_en 0 0");
        let input = Pad { cell: "c".to_string(), ports: Vec::new(), enable: false, drives: false };
        assert_eq!(input.states(), &[DriverState::Off]);
        assert_eq!(input.ties(DriverState::Off, 1.2), "");
    }
}
