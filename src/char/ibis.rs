use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail, ensure};

use super::cells::{CHARACTERISED, CellSpec, Edge, Level, Ties};
use super::decks::{PinCharge, include_path};
use super::grid;
use super::library::Plan;
use super::model::{Column, DriverState, IbisFile, IbisModel, IvKind, IvTable, ModelType};
use super::netlists::Netlist;
use super::waveform::{
    self as waveform, LOWER_SHARE, R_FIXTURE, SAMPLE_STEP_PS, SETTLE, SETTLED_SHARE, SETTLED_SPAN, UPPER_SHARE,
};
use crate::kit::Corner;
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Outcome};

const DC_TEMPLATE: &str = include_str!("../../templates/pad_dc.sp");

/// Every I-V table spans these voltages in its own reference, in mV.
pub const TABLE_RANGE: (i32, i32) = (-3600, 7200);

/// The pad sweeps step by this many mV, and every table row is one of their points.
pub const SWEEP_STEP: i32 = 25;

/// Table rows start this many mV apart, with every column's Vcc among them.
pub const ROW_STEP: i32 = 150;

/// The bound that the I-V recheck holds a table to at a voltage: this share of the
/// transistor pad's current, in per cent, or IV_BOUND_FLOOR, whichever is larger.
pub const IV_BOUND_PCT: f64 = 2.0;
pub const IV_BOUND_FLOOR: f64 = 50e-6;

/// A row is added where the straight line between two rows misses a sweep point between
/// them by more than this share of the I-V bound. The rest of the bound covers voltages
/// between sweep points.
pub const ROW_SHARE: f64 = 0.5;

/// The receiver's transfer sweeps step by this many mV.
pub const TRANSFER_STEP: i32 = 1;

/// Vinh is where p2c first rises above this share of vdd, and Vinl where it first falls
/// below the other.
pub const VINH_SHARE: f64 = 0.9;
pub const VINL_SHARE: f64 = 0.1;

pub const FILE_NAME: &str = "wholepad_sg13g2_io.ibs";
pub const COMPONENT: &str = "wholepad_sg13g2_io";
pub const MANUFACTURER: &str = "IHP";

fn has_pin(cell: &CellSpec, name: &str) -> bool {
    cell.pins.iter().any(|pin| pin.name == name)
}

pub fn model_type(cell: &CellSpec) -> ModelType {
    match (has_pin(cell, "c2p"), has_pin(cell, "c2p_en"), has_pin(cell, "p2c")) {
        (false, _, _) => ModelType::Input,
        (true, false, _) => ModelType::Output,
        (true, true, false) => ModelType::ThreeState,
        (true, true, true) => ModelType::InputOutput,
    }
}

pub fn states(cell: &CellSpec) -> &'static [DriverState] {
    if model_type(cell).drives() {
        &[DriverState::High, DriverState::Low, DriverState::Off]
    } else {
        &[DriverState::Off]
    }
}

/// The pins that a state holds, in the order the deck lists them.
fn state_ties(cell: &CellSpec, state: DriverState) -> Ties {
    match (has_pin(cell, "c2p"), has_pin(cell, "c2p_en"), state) {
        (false, _, _) => &[],
        (true, false, DriverState::High) => &[("c2p", Level::High)],
        (true, false, _) => &[("c2p", Level::Low)],
        (true, true, DriverState::High) => &[("c2p", Level::High), ("c2p_en", Level::High)],
        (true, true, DriverState::Low) => &[("c2p", Level::Low), ("c2p_en", Level::High)],
        (true, true, DriverState::Off) => &[("c2p", Level::Low), ("c2p_en", Level::Low)],
    }
}

/// Lines that turn the driver off where no pin can, as the pad's charge deck holds them.
fn forced(cell: &CellSpec, state: DriverState) -> &'static str {
    match (state, &cell.pin("pad").charge) {
        (DriverState::Off, Some(charge)) => charge.forced,
        _ => "",
    }
}

fn tie_lines(corner: &Corner, ties: Ties) -> Vec<String> {
    ties.iter()
        .map(|(pin, level)| {
            let voltage = if *level == Level::High { corner.vdd } else { 0.0 };
            format!("Vtie_{pin} {pin} 0 {voltage}")
        })
        .collect()
}

/// A voltage in mV as the deck writes it, in V.
fn volts(millivolts: i32) -> String {
    format!("{:.3}", f64::from(millivolts) / 1000.0)
}

/// A supply in mV, which must lie on the sweep's points.
pub fn on_sweep(volts: f64, what: &str) -> Result<i32> {
    let millivolts = (volts * 1000.0).round();
    if (volts * 1000.0 - millivolts).abs() > 1e-6 || millivolts as i32 % SWEEP_STEP != 0 {
        bail!("{what} of {volts} V is not a point of the {SWEEP_STEP} mV pad sweeps");
    }
    Ok(millivolts as i32)
}

/// Each column's value, from a list of corner names and values in any order.
pub fn by_column<T: Clone>(named: &[(&str, T)]) -> Result<[T; 3]> {
    let pick = |column: Column| -> Result<T> {
        let mut found = named.iter().filter(|(name, _)| *name == column.corner());
        let (_, value) =
            found.next().ok_or_else(|| anyhow!("no corner {} for the {} column", column.corner(), column.name()))?;
        if found.next().is_some() {
            bail!("the corner {} is given twice", column.corner());
        }
        Ok(value.clone())
    };
    Ok([pick(Column::Typ)?, pick(Column::Min)?, pick(Column::Max)?])
}

/// The greatest of `values`, which fails on none or on a NaN.
pub fn greatest(values: &[f64]) -> Result<f64> {
    if values.iter().any(|value| value.is_nan()) {
        bail!("{values:?} holds a value that is not a number");
    }
    values.iter().copied().reduce(f64::max).ok_or_else(|| anyhow!("there is no value to take the greatest of"))
}

/// The least of `values`, which fails on none or on a NaN.
pub fn least(values: &[f64]) -> Result<f64> {
    if values.iter().any(|value| value.is_nan()) {
        bail!("{values:?} holds a value that is not a number");
    }
    values.iter().copied().reduce(f64::min).ok_or_else(|| anyhow!("there is no value to take the least of"))
}

/// One DC sweep of the pad, in mV, from `from` to `to` by `step`. The sweep runs one step
/// past `to`, so that rounding in the value that ngspice steps cannot leave `to` outside it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Span {
    pub from: i32,
    pub to: i32,
    pub step: i32,
}

impl Span {
    /// Points that ngspice accepts, the one past `to` included.
    pub fn points(&self) -> usize {
        ((self.to - self.from) / self.step).unsigned_abs() as usize + 2
    }

    /// The `.dc` line's start, stop and step, in V.
    fn words(&self) -> [String; 3] {
        let direction = (self.to - self.from).signum();
        [volts(self.from), volts(self.to + direction * self.step), volts(direction * self.step)]
    }

    /// The points from `from` to `to`, in mV.
    pub fn voltages(&self) -> Vec<i32> {
        let count = (self.points() - 1) as i32;
        let direction = (self.to - self.from).signum();
        (0..count).map(|index| self.from + direction * index * self.step).collect()
    }
}

/// Every pad voltage that a table of a column with supply `vcc` reads, in mV.
pub fn iv_span(vcc: i32) -> Span {
    let (low, high) = TABLE_RANGE;
    Span { from: low.min(vcc - high), to: high.max(vcc - low), step: SWEEP_STEP }
}

/// The pad currents of one sweep, in A into the pad, by pad voltage in mV.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep(pub BTreeMap<i32, f64>);

impl Sweep {
    pub fn at(&self, millivolts: i32) -> Result<f64> {
        self.0.get(&millivolts).copied().ok_or_else(|| anyhow!("the sweep has no point at {} V", volts(millivolts)))
    }
}

/// The values that a DC deck's run must hold: every expected measure, finite, and as many
/// accepted points as the sweep has, so that a sweep that ends early fails.
fn checked<'a>(outcome: &'a Outcome, deck: &Deck, span: Span) -> Result<&'a BTreeMap<String, f64>> {
    if outcome.points != span.points() {
        bail!("{} accepted {} points of a sweep of {}", deck.name, outcome.points, span.points());
    }
    for name in &deck.expect {
        match outcome.figures.get(name) {
            Some(value) if value.is_finite() => {}
            Some(value) => bail!("{}: measure {name} is {value}", deck.name),
            None => bail!("{}: the run gave no measure {name}", deck.name),
        }
    }
    Ok(&outcome.figures)
}

fn dc_values(
    corner: &Corner,
    cell: &CellSpec,
    ports: &[String],
    name: &str,
    netlist: &Path,
    title: String,
    span: Span,
) -> BTreeMap<&'static str, String> {
    let mut values = BTreeMap::new();
    values.insert("title", title);
    values.insert("limit", span.points().to_string());
    values.insert("mos", corner.sections.mos.clone());
    values.insert("res", corner.sections.res.clone());
    values.insert("dio", corner.sections.dio.clone());
    values.insert("netlist", include_path(name, netlist));
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("vdd", format!("{}", corner.vdd));
    values.insert("iovdd", format!("{}", corner.iovdd));
    values.insert("ports", ports.join(" "));
    values.insert("cell", cell.name.to_string());
    let [from, to, step] = span.words();
    values.insert("from", from);
    values.insert("to", to);
    values.insert("step", step);
    values
}

/// A sweep of the pad over every voltage that the column's tables read, in one driver
/// state.
pub struct PadSweep<'a> {
    pub corner: &'a Corner,
    pub cell: &'a CellSpec,
    pub state: DriverState,
}

impl PadSweep<'_> {
    pub fn span(&self) -> Result<Span> {
        Ok(iv_span(on_sweep(self.corner.iovdd, "iovdd")?))
    }

    pub fn deck(&self, ports: &[String], netlist: &Path) -> Result<Deck> {
        let name = format!("ibis/iv/{}/{}/{}", self.corner.name, self.cell.name, self.state.name());
        let span = self.span()?;
        let title = format!("{} pad current, driver {}, at {}", self.cell.name, self.state.name(), self.corner.name);
        let mut values = dc_values(self.corner, self.cell, ports, &name, netlist, title, span);
        let mut ties = tie_lines(self.corner, state_ties(self.cell, self.state));
        let forced = forced(self.cell, self.state);
        if !forced.is_empty() {
            ties.push(forced.to_string());
        }
        values.insert("ties", ties.join("\n"));

        // Each measure takes a point of the sweep itself, so ngspice's interpolation gives
        // its neighbour no weight beyond the rounding of the swept value.
        let mut measures = Vec::new();
        let mut expect = Vec::new();
        for (index, millivolts) in span.voltages().into_iter().enumerate() {
            measures.push(format!(".meas dc i{index} find i(Vpad) at={}", volts(millivolts)));
            expect.push(format!("i{index}"));
        }
        values.insert("measures", measures.join("\n"));
        Ok(Deck { name, text: render(DC_TEMPLATE, &values)?, expect })
    }

    pub fn read(&self, outcome: &Outcome, deck: &Deck) -> Result<Sweep> {
        let span = self.span()?;
        let figures = checked(outcome, deck, span)?;
        // ngspice counts a source's current into its positive node, and IBIS counts
        // current into the pad.
        let sweep = span.voltages().into_iter().enumerate();
        Ok(Sweep(sweep.map(|(index, millivolts)| (millivolts, -figures[&format!("i{index}")])).collect()))
    }
}

/// A DC transfer sweep of the receiver from pad to p2c, rising or falling.
pub struct Transfer<'a> {
    pub corner: &'a Corner,
    pub cell: &'a CellSpec,
    pub edge: Edge,
}

impl Transfer<'_> {
    pub fn span(&self) -> Result<Span> {
        let iovdd = on_sweep(self.corner.iovdd, "iovdd")?;
        Ok(match self.edge {
            Edge::Rise => Span { from: 0, to: iovdd, step: TRANSFER_STEP },
            Edge::Fall => Span { from: iovdd, to: 0, step: TRANSFER_STEP },
        })
    }

    fn figure(&self) -> &'static str {
        match self.edge {
            Edge::Rise => "vinh",
            Edge::Fall => "vinl",
        }
    }

    pub fn deck(&self, ports: &[String], netlist: &Path) -> Result<Deck> {
        let name = format!("ibis/transfer/{}/{}/{}", self.corner.name, self.cell.name, self.edge.name());
        let span = self.span()?;
        let title =
            format!("{} pad to p2c transfer, {} sweep, at {}", self.cell.name, self.edge.name(), self.corner.name);
        let mut values = dc_values(self.corner, self.cell, ports, &name, netlist, title, span);
        values.insert("ties", tie_lines(self.corner, state_ties(self.cell, DriverState::Off)).join("\n"));
        let share = match self.edge {
            Edge::Rise => VINH_SHARE,
            Edge::Fall => VINL_SHARE,
        };
        let measure =
            format!(".meas dc {} when v(p2c)={} {}=1", self.figure(), share * self.corner.vdd, self.edge.name());
        values.insert("measures", measure);
        Ok(Deck { name, text: render(DC_TEMPLATE, &values)?, expect: vec![self.figure().to_string()] })
    }

    /// The pad voltage in V at which the sweep first takes p2c past its threshold.
    pub fn read(&self, outcome: &Outcome, deck: &Deck) -> Result<f64> {
        let figures = checked(outcome, deck, self.span()?)?;
        Ok(figures[self.figure()])
    }
}

/// The driver-off pad charge of a cell at one edge, as the Liberty measures its pad
/// capacitance.
pub fn pad_charge<'a>(plan: &Plan, corner: &'a Corner, cell: &'a CellSpec, edge: Edge) -> Result<PinCharge<'a>> {
    let (slew, load) = grid::charge_point(plan.root, cell, "pad")?;
    Ok(PinCharge { corner, cell, pin: "pad", edge, slew, load })
}

pub fn charge_deck(plan: &Plan, charge: &PinCharge) -> Result<Deck> {
    let netlist = netlist(plan, charge.cell)?;
    let settings = plan.recipe(charge.corner)?.settled();
    charge.deck("charge", &netlist.ports, &netlist.path, &settings)
}

fn netlist<'a>(plan: &'a Plan, cell: &CellSpec) -> Result<&'a Netlist> {
    plan.netlists.get(cell.name).ok_or_else(|| anyhow!("no netlist is prepared for {}", cell.name))
}

/// One column's pad currents in each driver state that its cell has.
#[derive(Clone, Debug, PartialEq)]
pub struct Currents {
    /// iovdd, in mV.
    pub vcc: i32,
    pub high: Option<Sweep>,
    pub low: Option<Sweep>,
    pub off: Sweep,
}

impl IvKind {
    /// The table's current at `voltage` in its own reference, both in the units of the
    /// sweeps.
    pub fn current(self, currents: &Currents, voltage: i32) -> Result<f64> {
        let vcc = currents.vcc;
        let off = &currents.off;
        match self {
            IvKind::Pulldown => Ok(driven(&currents.low, DriverState::Low)?.at(voltage)? - off.at(voltage)?),
            IvKind::Pullup => {
                Ok(driven(&currents.high, DriverState::High)?.at(vcc - voltage)? - off.at(vcc - voltage)?)
            }
            IvKind::GndClamp => off.at(voltage.min(vcc)),
            IvKind::PowerClamp if voltage > 0 => Ok(0.0),
            IvKind::PowerClamp => Ok(off.at(vcc - voltage)? - off.at(vcc)?),
        }
    }
}

fn driven(sweep: &Option<Sweep>, state: DriverState) -> Result<&Sweep> {
    sweep.as_ref().ok_or_else(|| anyhow!("there is no sweep with the driver {}", state.name()))
}

/// Whether a straight line misses `value` by more than ROW_SHARE of the I-V bound.
pub fn misses(value: f64, line: f64) -> bool {
    let bound = (IV_BOUND_PCT / 100.0 * value.abs()).max(IV_BOUND_FLOOR);
    let gap = (line - value).abs();
    gap.is_nan() || gap > ROW_SHARE * bound
}

/// The rows of a table, as indices of `voltages`, from `base` on. Where the straight line
/// between two rows misses a column's value at a voltage between them, the voltage
/// nearest their middle becomes a row, until no line misses.
pub fn pick_rows(voltages: &[i32], columns: &[Vec<f64>], base: &[i32]) -> Result<Vec<usize>> {
    let mut rows = Vec::new();
    for voltage in base {
        let index = voltages
            .iter()
            .position(|value| value == voltage)
            .ok_or_else(|| anyhow!("the base row {} V is not a sweep point", volts(*voltage)))?;
        rows.push(index);
    }
    rows.sort();
    rows.dedup();
    if rows.first() != Some(&0) || rows.last() != Some(&(voltages.len() - 1)) {
        bail!("the base rows do not reach both ends of the table");
    }
    let line_misses = |first: usize, last: usize| {
        (first + 1..last).any(|between| {
            columns.iter().any(|values| {
                let share =
                    f64::from(voltages[between] - voltages[first]) / f64::from(voltages[last] - voltages[first]);
                misses(values[between], values[first] + share * (values[last] - values[first]))
            })
        })
    };
    Ok(crate::table::refine_rows(rows, line_misses))
}

/// A table over TABLE_RANGE from the three columns' currents.
pub fn table(kind: IvKind, columns: &[Currents; 3]) -> Result<IvTable> {
    let voltages: Vec<i32> = (TABLE_RANGE.0..=TABLE_RANGE.1).step_by(SWEEP_STEP as usize).collect();
    let values = columns
        .iter()
        .map(|currents| voltages.iter().map(|&voltage| kind.current(currents, voltage)).collect::<Result<Vec<f64>>>())
        .collect::<Result<Vec<_>>>()
        .with_context(|| kind.keyword())?;
    let mut base: Vec<i32> =
        voltages.iter().copied().filter(|voltage| (voltage - TABLE_RANGE.0) % ROW_STEP == 0).collect();
    base.push(TABLE_RANGE.1);
    base.extend(columns.iter().map(|currents| currents.vcc));
    let rows = pick_rows(&voltages, &values, &base).with_context(|| kind.keyword())?;
    Ok(IvTable {
        voltages: rows.iter().map(|&row| f64::from(voltages[row]) / 1000.0).collect(),
        currents: [0, 1, 2].map(|column| rows.iter().map(|&row| values[column][row]).collect()),
    })
}

/// What the report shows of one model beside its IbisModel.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    /// Each column's own threshold before widening, in V.
    pub vinl: Option<[f64; 3]>,
    pub vinh: Option<[f64; 3]>,
}

pub struct Characterised {
    pub file: IbisFile,
    pub figures: Vec<Figures>,
    pub corners: [String; 3],
    pub iv_sweeps: usize,
    pub transfer_sweeps: usize,
    pub charges: usize,
    pub waveform_runs: usize,
    /// ngspice CPU of the waveform runs alone, as each run or its cache entry records it, in s.
    pub waveform_cpu_s: f64,
    /// ngspice CPU of every run, as each run or its cache entry records it, in s.
    pub cpu_s: f64,
    /// Runs that the cache did not hold.
    pub fresh: usize,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Job {
    Iv(usize, Column, DriverState),
    Transfer(usize, Column, Edge),
    Charge(usize, Column, Edge),
}

/// Sweeps the six cells at the three columns and fills the IBIS model.
/// IBIS Version 7.0, section 4, File Header Information, [File Rev], suggests 0.x for a file
/// whose silicon and model are still in development.
const FILE_REV: &str = "0.1";

pub fn characterise(plan: &Plan) -> Result<Characterised> {
    let named: Vec<(&str, &Corner)> = plan.kit.corners.iter().map(|corner| (corner.name.as_str(), corner)).collect();
    let corners = by_column(&named)?;
    let cells: Vec<&CellSpec> = CHARACTERISED.iter().collect();

    // Decks
    let mut jobs = Vec::new();
    let mut decks = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let netlist = netlist(plan, cell)?;
        for (column, corner) in Column::ALL.into_iter().zip(corners) {
            for &state in states(cell) {
                jobs.push(Job::Iv(index, column, state));
                decks.push(PadSweep { corner, cell, state }.deck(&netlist.ports, &netlist.path)?);
            }
            if model_type(cell).receives() {
                for edge in [Edge::Rise, Edge::Fall] {
                    jobs.push(Job::Transfer(index, column, edge));
                    decks.push(Transfer { corner, cell, edge }.deck(&netlist.ports, &netlist.path)?);
                }
            }
            for edge in [Edge::Rise, Edge::Fall] {
                jobs.push(Job::Charge(index, column, edge));
                decks.push(charge_deck(plan, &pad_charge(plan, corner, cell, edge)?)?);
            }
        }
    }

    // Runs
    let mut outcomes = BTreeMap::new();
    let mut failures = Vec::new();
    let (mut cpu_s, mut fresh) = (0.0, 0);
    for ((job, deck), outcome) in jobs.iter().zip(&decks).zip(plan.runner.run_all(&decks, "ibis")) {
        match outcome {
            Ok(outcome) => {
                cpu_s += outcome.cpu_s;
                fresh += usize::from(!outcome.cached);
                outcomes.insert(*job, (deck, outcome));
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} IBIS runs failed:\n{}", failures.len(), decks.len(), failures.join("\n"));
    }
    let run = |job: Job| outcomes.get(&job).ok_or_else(|| anyhow!("no run for {job:?}"));

    // Models
    let mut models = Vec::new();
    let mut figures = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let model = model_type(cell);
        let mut currents = Vec::new();
        let mut c_comp = [0.0; 3];
        let mut vinl = [0.0; 3];
        let mut vinh = [0.0; 3];
        for (slot, (column, corner)) in Column::ALL.into_iter().zip(corners).enumerate() {
            let sweep = |state: DriverState| -> Result<Sweep> {
                let (deck, outcome) = run(Job::Iv(index, column, state))?;
                PadSweep { corner, cell, state }.read(outcome, deck)
            };
            let driven = |state: DriverState| model.drives().then(|| sweep(state)).transpose();
            currents.push(Currents {
                vcc: on_sweep(corner.iovdd, "iovdd")?,
                high: driven(DriverState::High)?,
                low: driven(DriverState::Low)?,
                off: sweep(DriverState::Off)?,
            });

            let mut capacitance = 0.0;
            for edge in [Edge::Rise, Edge::Fall] {
                let (_, outcome) = run(Job::Charge(index, column, edge))?;
                capacitance += pad_charge(plan, corner, cell, edge)?.capacitance(outcome)? / 2.0;
            }
            c_comp[slot] = capacitance * 1e-12;

            if model.receives() {
                let (deck, outcome) = run(Job::Transfer(index, column, Edge::Fall))?;
                vinl[slot] = Transfer { corner, cell, edge: Edge::Fall }.read(outcome, deck)?;
                let (deck, outcome) = run(Job::Transfer(index, column, Edge::Rise))?;
                vinh[slot] = Transfer { corner, cell, edge: Edge::Rise }.read(outcome, deck)?;
            }
        }
        let currents: [Currents; 3] =
            currents.try_into().map_err(|_| anyhow!("{} has no currents for three columns", cell.name))?;
        let build = |kind: IvKind| table(kind, &currents).with_context(|| cell.name.to_string());
        let receives = model.receives();
        models.push(IbisModel {
            name: cell.name.to_string(),
            model_type: model,
            c_comp,
            vinl: if receives { Some(least(&vinl)?) } else { None },
            vinh: if receives { Some(greatest(&vinh)?) } else { None },
            pulldown: if model.drives() { Some(build(IvKind::Pulldown)?) } else { None },
            pullup: if model.drives() { Some(build(IvKind::Pullup)?) } else { None },
            gnd_clamp: build(IvKind::GndClamp)?,
            power_clamp: build(IvKind::PowerClamp)?,
            ramp: None,
            rising: Vec::new(),
            falling: Vec::new(),
        });
        figures.push(Figures { vinl: receives.then_some(vinl), vinh: receives.then_some(vinh) });
    }

    // Waveforms and ramps
    let waveforms = super::waveform::waveforms(plan, corners, &super::waveform::drivers())?;
    let vcc = corners.map(|corner| corner.iovdd);
    for driven in waveforms.drivers {
        let model = models
            .iter_mut()
            .find(|model| model.name == driven.cell)
            .ok_or_else(|| anyhow!("waveforms were measured for {}, which has no model", driven.cell))?;
        ensure!(model.model_type.drives(), "waveforms were measured for {}, which drives nothing", driven.cell);
        model.ramp = Some(
            super::waveform::ramp(&driven.rising, &driven.falling, vcc)
                .with_context(|| format!("the [Ramp] of {}", driven.cell))?,
        );
        model.rising = driven.rising;
        model.falling = driven.falling;
    }
    if let Some(model) = models.iter().find(|model| model.model_type.drives() && model.ramp.is_none()) {
        bail!("no waveform was measured for {}", model.name);
    }

    let count = |pick: fn(&Job) -> bool| jobs.iter().filter(|job| pick(job)).count();
    Ok(Characterised {
        file: IbisFile {
            file_name: FILE_NAME.to_string(),
            file_rev: FILE_REV.to_string(),
            component: COMPONENT.to_string(),
            manufacturer: MANUFACTURER.to_string(),
            comment: comment(&corners),
            notes: notes(),
            voltage_range: corners.map(|corner| corner.iovdd),
            temperature_range: corners.map(|corner| corner.temperature),
            models,
        },
        figures,
        corners: corners.map(|corner| corner.name.clone()),
        iv_sweeps: count(|job| matches!(job, Job::Iv(..))),
        transfer_sweeps: count(|job| matches!(job, Job::Transfer(..))),
        charges: count(|job| matches!(job, Job::Charge(..))),
        waveform_runs: waveforms.runs,
        waveform_cpu_s: waveforms.cpu_s,
        cpu_s: cpu_s + waveforms.cpu_s,
        fresh: fresh + waveforms.fresh,
    })
}

/// Notes and comments are wrapped at this width, well inside the line length of IBIS.
const TEXT_WIDTH: usize = 78;

/// `paragraphs` broken into lines of at most TEXT_WIDTH characters between words, none of
/// them opening with a bracket.
fn wrap(paragraphs: &[String]) -> Vec<String> {
    let mut lines = Vec::new();
    for paragraph in paragraphs {
        let mut line = String::new();
        for word in paragraph.split_whitespace() {
            if !line.is_empty() && line.len() + 1 + word.len() > TEXT_WIDTH {
                // A line of [Notes] that opens with a bracket would read as a keyword, so
                // the word before it moves down too.
                let carried = match line.rsplit_once(' ') {
                    Some((head, last)) if word.starts_with('[') => {
                        let last = last.to_string();
                        line.truncate(head.len());
                        last
                    }
                    _ => String::new(),
                };
                lines.push(std::mem::replace(&mut line, carried));
            }
            if !line.is_empty() {
                line.push(' ');
            }
            line.push_str(word);
        }
        lines.push(line);
    }
    lines
}

fn comment(corners: &[&Corner; 3]) -> Vec<String> {
    wrap(&[
        "Generated by wholepad (cargo run --release -- build); do not edit.".to_string(),
        "Characterised with ngspice from the kit's io netlist, with the antenna diode card repaired for ngspice as \
         build/netlists/sg13g2_io_ngspice.spi holds it."
            .to_string(),
        format!("The typ column is {}, min is {} and max is {}.", corners[0].name, corners[1].name, corners[2].name),
    ])
}

fn notes() -> Vec<String> {
    wrap(&[
        "This is a die-level model, and [Package] holds zero parasitics until the package release.".to_string(),
        "The I-V tables come from DC sweeps of the pad with the driver driven high, driven low and off. [Pulldown] is \
         the current driven low less the current with the driver off, and [Pullup] the current driven high less the \
         same. [GND Clamp] holds the driver-off current up to Vcc and its value at Vcc above, and [POWER Clamp] the \
         rest of it, so that the two clamps add up to the driver-off current at every voltage."
            .to_string(),
        "C_comp is the pad's charge over its swing with the driver off.".to_string(),
        format!(
            "The waveforms are transients of the driver into {R_FIXTURE} ohm to iovss and to iovdd, with c2p ramped in \
             the first input transition of the Liberty grid and time zero at the middle of that ramp. Each runs from \
             the DC level before the edge to within {}% of the settled level after it. [Ramp] is {}% to {}% of the \
             swing of the waveform into {R_FIXTURE} ohm to the opposite rail.",
            SETTLED_SHARE * 100.0,
            LOWER_SHARE * 100.0,
            UPPER_SHARE * 100.0
        ),
        format!(
            "Vinh is the pad voltage at which a rising DC sweep first takes p2c above {}% of vdd, and Vinl the one at \
             which a falling sweep first takes it below {}%, each widened over the three columns.",
            VINH_SHARE * 100.0,
            VINL_SHARE * 100.0
        ),
    ])
}

/// reports/ibis.md, which the build writes.
pub fn report(done: &Characterised) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# IBIS sweeps\n")?;
    writeln!(
        text,
        "This report is generated by `cargo run --release -- build` (src/char/ibis.rs). Do not edit it by hand.\n"
    )?;
    writeln!(
        text,
        "The build sweeps a voltage source on the pad of each cell at the three IBIS columns, typ {}, min {} and max \
         {}, with the driver driven high, driven low and off, on the per-cell copies of the repaired io netlist. \
         The output cells have no c2p_en, so their driver-off decks hold the predriver nodes xdut.ngate at iovss and \
         xdut.pgate at iovdd. Each sweep steps by {SWEEP_STEP} mV over every pad voltage that the column's tables read. Every table runs \
         from {} V to {} V in its own reference. Its rows start {ROW_STEP} mV apart with every column's Vcc among \
         them, and wherever the straight line between two rows misses a sweep point between them by more than half \
         the I-V bound ({IV_BOUND_PCT}% or {} uA) in any column, the sweep point nearest their middle becomes a row \
         too. Every row is a point of the sweeps.\n",
        done.corners[0],
        done.corners[1],
        done.corners[2],
        volts(TABLE_RANGE.0),
        volts(TABLE_RANGE.1),
        IV_BOUND_FLOOR * 1e6
    )?;
    writeln!(
        text,
        "C_comp is the mean of the rising and falling pad charge over the swing with the driver off, which is how the \
         Liberty measures every pad capacitance. Vinh and Vinl come from DC transfer sweeps of the pad in {TRANSFER_STEP} mV \
         steps, and the model holds the greatest Vinh and the least Vinl of the three columns.\n"
    )?;

    writeln!(text, "## Models\n")?;
    writeln!(
        text,
        "| model | Model_type | column | corner | C_comp (pF) | Vinl (V) | Vinh (V) |\n|---|---|---|---|---:|---:|---:|"
    )?;
    for (model, figures) in done.file.models.iter().zip(&done.figures) {
        for (slot, column) in Column::ALL.into_iter().enumerate() {
            let threshold = |values: &Option<[f64; 3]>| match values {
                Some(values) => format!("{:.4}", values[slot]),
                None => "-".to_string(),
            };
            writeln!(
                text,
                "| {} | {} | {} | {} | {:.6} | {} | {} |",
                model.name,
                model.model_type.ibis(),
                column.name(),
                done.corners[slot],
                model.c_comp[slot] * 1e12,
                threshold(&figures.vinl),
                threshold(&figures.vinh)
            )?;
        }
    }
    writeln!(text)?;
    writeln!(text, "| model | Vinl (V) | Vinh (V) |\n|---|---:|---:|")?;
    for model in done.file.models.iter().filter(|model| model.model_type.receives()) {
        let value = |value: Option<f64>| value.map_or("-".to_string(), |value| format!("{value:.4}"));
        writeln!(text, "| {} | {} | {} |", model.name, value(model.vinl), value(model.vinh))?;
    }

    writeln!(text, "\n## Tables\n")?;
    writeln!(
        text,
        "Each table holds one list of voltages for its three columns, so its row count is the same in each.\n"
    )?;
    writeln!(text, "| model | [Pulldown] | [Pullup] | [GND Clamp] | [POWER Clamp] |\n|---|---:|---:|---:|---:|")?;
    for model in &done.file.models {
        let rows = |table: Option<&IvTable>| table.map_or("-".to_string(), |table| table.voltages.len().to_string());
        writeln!(
            text,
            "| {} | {} | {} | {} | {} |",
            model.name,
            rows(model.pulldown.as_ref()),
            rows(model.pullup.as_ref()),
            rows(Some(&model.gnd_clamp)),
            rows(Some(&model.power_clamp))
        )?;
    }

    writeln!(text, "\n## Waveforms\n")?;
    writeln!(
        text,
        "Each driver has four V-t tables a column, each edge into {R_FIXTURE} ohm to iovss and into {R_FIXTURE} ohm \
         to iovdd, one transient each on the per-cell copy of the repaired io netlist with the adopted deck recipe \
         of its corner. c2p ramps with the first input transition of the Liberty grid of the c2p to pad arc, and \
         time zero is the middle of that ramp. Each run samples the pad every {SAMPLE_STEP_PS} ps from the start of \
         the ramp to {} ns after its end, and must move by no more than {}% of its swing over its last {} ns. A \
         table runs from the first sample, the DC level before the edge, to the first sample from which every \
         column stays within {}% of its swing of its settled level. Its rows are samples, shared by the three \
         columns. Wherever the straight line between two rows misses a sample between them by more than {}% of a \
         column's swing, the sample nearest their middle becomes a row too.\n",
        SETTLE * 1e9,
        SETTLED_SHARE * 100.0,
        SETTLED_SPAN * 1e9,
        SETTLED_SHARE * 100.0,
        waveform::ROW_SHARE * 100.0
    )?;
    writeln!(
        text,
        "| model | edge | fixture | rows | first (ps) | last (ps) | typ swing (V) | min swing (V) | max swing (V) |\n\
         |---|---|---|---:|---:|---:|---:|---:|---:|"
    )?;
    for model in &done.file.models {
        for (edge, list) in [("rising", &model.rising), ("falling", &model.falling)] {
            for waveform in list {
                let rail = if waveform.v_fixture == [0.0; 3] { "iovss" } else { "iovdd" };
                let swing = |slot: usize| {
                    let volts = &waveform.volts[slot];
                    volts[volts.len() - 1] - volts[0]
                };
                writeln!(
                    text,
                    "| {} | {edge} | {} ohm to {rail} | {} | {:.1} | {:.1} | {:.4} | {:.4} | {:.4} |",
                    model.name,
                    waveform.r_fixture,
                    waveform.times.len(),
                    waveform.times[0] * 1e12,
                    waveform.times[waveform.times.len() - 1] * 1e12,
                    swing(0),
                    swing(1),
                    swing(2)
                )?;
            }
        }
    }

    writeln!(text, "\n## Ramp\n")?;
    writeln!(
        text,
        "[Ramp] gives dV and dt between {}% and {}% of the swing of the waveform into {R_FIXTURE} ohm to the \
         opposite rail, iovss for the rise and iovdd for the fall, from its first row to its last. Each crossing \
         is read straight between the rows around it. The slope is dV/dt.\n",
        LOWER_SHARE * 100.0,
        UPPER_SHARE * 100.0
    )?;
    writeln!(
        text,
        "| model | column | rise dV (V) | rise dt (ps) | rise slope (V/ns) | fall dV (V) | fall dt (ps) | fall slope (V/ns) |\n\
         |---|---|---:|---:|---:|---:|---:|---:|"
    )?;
    for model in &done.file.models {
        let Some(ramp) = &model.ramp else { continue };
        for (slot, column) in Column::ALL.into_iter().enumerate() {
            let (rise, fall) = (ramp.rise[slot], ramp.fall[slot]);
            writeln!(
                text,
                "| {} | {} | {:.4} | {:.1} | {:.3} | {:.4} | {:.1} | {:.3} |",
                model.name,
                column.name(),
                rise.0,
                rise.1 * 1e12,
                rise.0 / rise.1 * 1e-9,
                fall.0,
                fall.1 * 1e12,
                fall.0 / fall.1 * 1e-9
            )?;
        }
    }

    let tables: usize = done.file.models.iter().map(|model| model.rising.len() + model.falling.len()).sum();
    let rows: usize = done
        .file
        .models
        .iter()
        .flat_map(|model| model.rising.iter().chain(&model.falling))
        .map(|w| w.times.len())
        .sum();
    writeln!(text, "\n## Runs\n")?;
    writeln!(
        text,
        "The build ran {} pad sweeps and {} transfer sweeps, {} DC sweeps in all, {} pad charge decks and {} waveform \
         transients, with {:.1} s of ngspice CPU as each run or its cache entry records it. The waveform transients \
         took {:.1} s of it and gave {tables} tables of {rows} rows in all.",
        done.iv_sweeps,
        done.transfer_sweeps,
        done.iv_sweeps + done.transfer_sweeps,
        done.charges,
        done.waveform_runs,
        done.cpu_s,
        done.waveform_cpu_s
    )?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn text_wraps_between_words_within_its_width() {
        let long = "word ".repeat(40);
        let lines = wrap(&[long.clone(), "short".to_string()]);
        assert!(lines.iter().all(|line| line.len() <= TEXT_WIDTH), "{lines:?}");
        assert_eq!(lines.last().unwrap(), "short");
        assert_eq!(lines[..lines.len() - 1].join(" "), long.trim_end());
        let exact = "x".repeat(TEXT_WIDTH);
        assert_eq!(wrap(&[format!("{exact} y")]), [exact.clone(), "y".to_string()]);
        let bracket = wrap(&[format!("{} and [Pullup]", "x".repeat(TEXT_WIDTH - 4))]);
        assert_eq!(bracket, [&"x".repeat(TEXT_WIDTH - 4), "and [Pullup]"]);
    }

    #[test]
    fn columns_take_their_own_corners_in_either_order() {
        let typ = ("typ_1p2V_3p3V_25C", 3.3);
        let slow = ("slow_1p08V_3p0V_125C", 3.0);
        let fast = ("fast_1p32V_3p6V_m40C", 3.6);
        let other = ("typ_1p5V_3p3V_25C", 9.9);
        assert_eq!(by_column(&[typ, slow, fast, other]).unwrap(), [3.3, 3.0, 3.6]);
        assert_eq!(by_column(&[other, fast, slow, typ]).unwrap(), [3.3, 3.0, 3.6]);
        assert!(by_column(&[typ, fast, other]).is_err());
        assert!(by_column(&[typ, slow, fast, slow]).is_err());
    }

    #[test]
    fn greatest_and_least_in_either_order() {
        assert_eq!(greatest(&[0.61, 0.59, 0.60]).unwrap(), 0.61);
        assert_eq!(greatest(&[0.59, 0.60, 0.61]).unwrap(), 0.61);
        assert_eq!(least(&[0.61, 0.59, 0.60]).unwrap(), 0.59);
        assert_eq!(least(&[0.60, 0.61, 0.59]).unwrap(), 0.59);
        assert!(greatest(&[0.6, f64::NAN, 0.5]).is_err());
        assert!(least(&[f64::NAN, 0.6]).is_err());
        assert!(greatest(&[]).is_err());
        assert!(least(&[]).is_err());
    }

    /// A made-up sweep over the span of a column with supply `vcc`, in mV.
    fn made_up(vcc: i32, current: impl Fn(f64) -> f64) -> Sweep {
        Sweep(
            iv_span(vcc)
                .voltages()
                .into_iter()
                .map(|voltage| (voltage, current(f64::from(voltage) / 1000.0)))
                .collect(),
        )
    }

    /// Three columns whose driver-off current steps up past each one's own Vcc, with
    /// unequal supplies and currents.
    fn columns() -> [Currents; 3] {
        [(3300, 1.0), (3000, 1.5), (3600, 0.7)].map(|(vcc, scale)| {
            let rail = f64::from(vcc) / 1000.0;
            let off =
                move |volts: f64| scale * (1e-9 * volts + 2e-3 * (volts - rail).max(0.0) - 3e-3 * (-volts).max(0.0));
            Currents {
                vcc,
                high: Some(made_up(vcc, move |volts| off(volts) - scale * 4e-3 * (rail - volts))),
                low: Some(made_up(vcc, move |volts| off(volts) + scale * 3e-3 * volts)),
                off: made_up(vcc, off),
            }
        })
    }

    #[test]
    fn clamps_add_up_to_the_driver_off_current() {
        for currents in columns() {
            let vcc = currents.vcc;
            for pad in (TABLE_RANGE.0..=TABLE_RANGE.1).step_by(SWEEP_STEP as usize) {
                let ground = IvKind::GndClamp.current(&currents, pad).unwrap();
                if pad > vcc {
                    assert_eq!(ground, currents.off.at(vcc).unwrap(), "{pad} mV at {vcc} mV");
                }
                if vcc - pad > 0 {
                    assert_eq!(IvKind::PowerClamp.current(&currents, vcc - pad).unwrap(), 0.0);
                }
                if !(TABLE_RANGE.0..=TABLE_RANGE.1).contains(&(vcc - pad)) {
                    continue;
                }
                let sum = ground + IvKind::PowerClamp.current(&currents, vcc - pad).unwrap();
                let off = currents.off.at(pad).unwrap();
                assert!((sum - off).abs() <= 1e-15, "{pad} mV at {vcc} mV: {sum:e} against {off:e}");
            }
        }
    }

    #[test]
    fn pulls_take_the_driver_off_current_away_at_their_own_voltage() {
        let currents = &columns()[1];

        // Column min has Vcc 3.0 V. [Pullup] at 1.0 V reads the pad at 2.0 V, where the
        // made-up high current less the off current is -1.5 * 4 mA * 1.0.
        let pullup = IvKind::Pullup.current(currents, 1000).unwrap();
        assert!((pullup + 6e-3).abs() < 1e-12, "{pullup:e}");
        let pulldown = IvKind::Pulldown.current(currents, 1000).unwrap();
        assert!((pulldown - 4.5e-3).abs() < 1e-12, "{pulldown:e}");

        let input = Currents { high: None, low: None, ..currents.clone() };
        assert!(IvKind::Pulldown.current(&input, 1000).is_err());
        assert!(IvKind::Pullup.current(&input, 1000).is_err());
        assert!(IvKind::GndClamp.current(&input, 1000).is_ok());
        assert!(IvKind::GndClamp.current(&input, TABLE_RANGE.1 + SWEEP_STEP).is_ok());
        assert!(IvKind::Pulldown.current(currents, TABLE_RANGE.1 + 2 * SWEEP_STEP).is_err());
    }

    #[test]
    fn a_line_misses_past_half_the_bound() {
        // 10 mA allows 2%, and half of it is 0.1 mA. 1 mA allows 50 uA, half of it 25 uA.
        assert!(!misses(10e-3, 10.0999e-3) && !misses(10e-3, 9.9001e-3));
        assert!(misses(10e-3, 10.1001e-3) && misses(10e-3, 9.8999e-3));
        assert!(!misses(1e-3, 1.0249e-3) && misses(1e-3, 1.0251e-3) && misses(1e-3, 0.9749e-3));
        assert!(misses(f64::NAN, 0.0) && misses(0.0, f64::NAN));
    }

    #[test]
    fn rows_are_added_where_a_line_misses() {
        let voltages: Vec<i32> = (0..=300).step_by(25).collect();
        let line = |bump: f64| -> Vec<f64> {
            voltages.iter().map(|&voltage| if voltage == 75 { bump } else { 0.0 }).collect()
        };
        let base = [0, 150, 300];

        // Just inside and just past 25 uA at one point, in either column.
        assert_eq!(pick_rows(&voltages, &[line(24.9e-6), line(0.0)], &base).unwrap(), [0, 6, 12]);
        assert_eq!(pick_rows(&voltages, &[line(0.0), line(-24.9e-6)], &base).unwrap(), [0, 6, 12]);
        let rows = pick_rows(&voltages, &[line(25.1e-6), line(0.0)], &base).unwrap();
        assert_eq!(rows, [0, 3, 6, 12]);
        assert_eq!(pick_rows(&voltages, &[line(0.0), line(-25.1e-6)], &base).unwrap(), rows);

        // A bump beside the middle needs the middle and then itself.
        let beside: Vec<f64> = voltages.iter().map(|&voltage| if voltage == 50 { 1e-3 } else { 0.0 }).collect();
        assert_eq!(pick_rows(&voltages, &[beside], &base).unwrap(), [0, 1, 2, 3, 6, 12]);

        assert!(pick_rows(&voltages, &[line(0.0)], &[0, 140, 300]).is_err());
        assert!(pick_rows(&voltages, &[line(0.0)], &[25, 300]).is_err());
    }

    #[test]
    fn tables_span_the_range_with_every_vcc_a_row() {
        let columns = columns();
        for kind in IvKind::ALL {
            let table = table(kind, &columns).unwrap();
            assert_eq!(table.voltages.first(), Some(&-3.6), "{kind:?}");
            assert_eq!(table.voltages.last(), Some(&7.2), "{kind:?}");
            for vcc in [3.0, 3.3, 3.6] {
                assert!(table.voltages.contains(&vcc), "{kind:?} has no row at {vcc} V");
            }
            assert!(table.voltages.windows(2).all(|pair| pair[1] > pair[0]), "{kind:?}");
            for currents in &table.currents {
                assert_eq!(currents.len(), table.voltages.len(), "{kind:?}");
            }
        }

        // The made-up currents bend only at 0 V and at each Vcc, where rows already are.
        let ground = table(IvKind::GndClamp, &columns).unwrap();
        assert_eq!(ground.voltages.len(), 73);
        assert_eq!(ground.voltages.iter().position(|&voltage| voltage == 3.0), Some(44));
    }

    #[test]
    fn model_types_follow_the_pins() {
        let expected = [
            ("sg13g2_IOPadIn", ModelType::Input, 1),
            ("sg13g2_IOPadOut4mA", ModelType::Output, 3),
            ("sg13g2_IOPadOut16mA", ModelType::Output, 3),
            ("sg13g2_IOPadOut30mA", ModelType::Output, 3),
            ("sg13g2_IOPadTriOut16mA", ModelType::ThreeState, 3),
            ("sg13g2_IOPadInOut30mA", ModelType::InputOutput, 3),
        ];
        for (name, model, count) in expected {
            let cell = super::super::cells::characterised(name).unwrap();
            assert_eq!(model_type(cell), model, "{name}");
            assert_eq!(states(cell).len(), count, "{name}");
            assert_eq!(forced(cell, DriverState::Off).is_empty(), model != ModelType::Output, "{name}");
            assert!(forced(cell, DriverState::Low).is_empty() && forced(cell, DriverState::High).is_empty(), "{name}");
        }
        let out = super::super::cells::characterised("sg13g2_IOPadOut4mA").unwrap();
        assert_eq!(state_ties(out, DriverState::High), &[("c2p", Level::High)]);
        assert_eq!(state_ties(out, DriverState::Off), &[("c2p", Level::Low)]);
        let tri = super::super::cells::characterised("sg13g2_IOPadTriOut16mA").unwrap();
        assert_eq!(state_ties(tri, DriverState::Low), &[("c2p", Level::Low), ("c2p_en", Level::High)]);
        assert_eq!(state_ties(tri, DriverState::Off), &[("c2p", Level::Low), ("c2p_en", Level::Low)]);
    }

    #[test]
    fn spans_reach_every_voltage_the_tables_read() {
        for (vcc, from) in [(3300, -3900), (3000, -4200), (3600, -3600)] {
            let span = iv_span(vcc);
            assert_eq!((span.from, span.to), (from, 7200));
            let voltages = span.voltages();
            assert_eq!(voltages.len() + 1, span.points());
            assert_eq!((voltages[0], *voltages.last().unwrap()), (from, 7200));
        }
        assert_eq!(iv_span(3300).words(), ["-3.900", "7.225", "0.025"]);
        assert_eq!(iv_span(4000).to, 7600);

        let falling = Span { from: 3300, to: 0, step: 1 };
        assert_eq!(falling.words(), ["3.300", "-0.001", "-0.001"]);
        assert_eq!(falling.points(), 3302);
        assert_eq!((falling.voltages()[0], *falling.voltages().last().unwrap()), (3300, 0));

        assert_eq!(on_sweep(3.3, "iovdd").unwrap(), 3300);
        assert!(on_sweep(3.31, "iovdd").is_err());
        assert!(on_sweep(3.3001, "iovdd").is_err());
    }

    #[test]
    fn a_missing_garbled_or_short_run_fails() {
        let span = Span { from: 0, to: 50, step: 25 };
        let deck = Deck {
            name: "sweep".to_string(),
            text: String::new(),
            expect: vec!["i0".into(), "i1".into(), "i2".into()],
        };
        let outcome = |figures: &[(&str, f64)], points: usize| Outcome { points, ..Outcome::measured(figures) };
        let whole = [("i0", 1e-3), ("i1", 2e-3), ("i2", 3e-3)];
        assert!(checked(&outcome(&whole, 4), &deck, span).is_ok());
        assert!(checked(&outcome(&whole, 3), &deck, span).is_err());
        assert!(checked(&outcome(&whole, 5), &deck, span).is_err());
        assert!(checked(&outcome(&whole[..2], 4), &deck, span).is_err());
        assert!(checked(&outcome(&[("i0", 1e-3), ("i1", f64::NAN), ("i2", 3e-3)], 4), &deck, span).is_err());
        assert!(Sweep(BTreeMap::from([(0, 1.0)])).at(25).is_err());
    }
}
