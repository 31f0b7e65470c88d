use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail, ensure};

use super::iv_recheck::{BOUND_FLOOR, check_table, interpolate};
use crate::char::model::{Column, DriverState, IbisFile, IbisModel, IvKind, Waveform};

/// An end may miss the DC solution by this share of the swing between the two DC
/// solutions, in per cent, or by what BOUND_FLOOR moves the solution, whichever is larger.
pub const BOUND_PCT: f64 = 2.0;

pub const COMMAND: &str = "cargo run --release -- check";

/// Bisection stops when the bracket is this narrow, in V.
const RESOLUTION: f64 = 1e-12;

/// The tables that carry the pad current in a driver state.
fn kinds(state: DriverState) -> Result<[IvKind; 3]> {
    match state {
        DriverState::High => Ok([IvKind::Pullup, IvKind::GndClamp, IvKind::PowerClamp]),
        DriverState::Low => Ok([IvKind::Pulldown, IvKind::GndClamp, IvKind::PowerClamp]),
        DriverState::Off => bail!("a waveform ends with its driver high or low"),
    }
}

/// The slope of the table's segment that `interpolate` reads at `voltage`.
fn segment_slope(voltages: &[f64], currents: &[f64], voltage: f64) -> f64 {
    let upper = voltages.partition_point(|row| *row < voltage).clamp(1, voltages.len() - 1);
    (currents[upper] - currents[upper - 1]) / (voltages[upper] - voltages[upper - 1])
}

/// One column of a model's I-V tables in one driver state, as a simulator adds them.
pub struct Driver<'a> {
    pub model: &'a IbisModel,
    pub column: Column,
    pub vcc: f64,
    pub state: DriverState,
}

impl Driver<'_> {
    /// The current into the pad at `pad` volts, in A, and its slope, in S, or None outside
    /// a table's rows.
    pub fn current(&self, pad: f64) -> Result<Option<(f64, f64)>> {
        let mut current = 0.0;
        let mut slope = 0.0;
        for kind in kinds(self.state)? {
            let table =
                kind.table(self.model).ok_or_else(|| anyhow!("{} has no {}", self.model.name, kind.keyword()))?;
            let currents = &table.currents[self.column as usize];
            let (voltage, sign) = if kind.from_vcc() { (self.vcc - pad, -1.0) } else { (pad, 1.0) };
            let Some(value) = interpolate(&table.voltages, currents, voltage) else { return Ok(None) };
            current += value;
            slope += sign * segment_slope(&table.voltages, currents, voltage);
        }
        Ok(Some((current, slope)))
    }

    /// The pad voltages that every table of the state covers.
    fn range(&self) -> Result<(f64, f64)> {
        let (mut low, mut high) = (f64::NEG_INFINITY, f64::INFINITY);
        for kind in kinds(self.state)? {
            let table =
                kind.table(self.model).ok_or_else(|| anyhow!("{} has no {}", self.model.name, kind.keyword()))?;
            check_table(&self.model.name, kind, table)?;
            let (first, last) = (table.voltages[0], table.voltages[table.voltages.len() - 1]);
            let (from, to) = if kind.from_vcc() { (self.vcc - last, self.vcc - first) } else { (first, last) };
            low = low.max(from);
            high = high.min(to);
        }
        // Vcc minus a row rounds, so we keep a nanovolt inside the ends.
        let (low, high) = (low + 1e-9, high - 1e-9);
        ensure!(low < high, "the tables of {} share no pad voltage", self.model.name);
        Ok((low, high))
    }

    /// The pad voltage at which the tables carry the current of `r_fixture` ohm to
    /// `v_fixture` volts, found by bisection inside the tables' common range.
    pub fn solve(&self, r_fixture: f64, v_fixture: f64) -> Result<Solution> {
        let residual = |pad: f64| -> Result<(f64, f64)> {
            let (current, slope) =
                self.current(pad)?.ok_or_else(|| anyhow!("{pad} V lies outside the tables of {}", self.model.name))?;
            Ok((current - (v_fixture - pad) / r_fixture, slope))
        };
        let (mut low, mut high) = self.range()?;
        let (at_low, at_high) = (residual(low)?.0, residual(high)?.0);
        ensure!(
            at_low < 0.0 && at_high > 0.0,
            "the {} tables of {} in column {} carry no current that balances {r_fixture} ohm to {v_fixture} V \
             between {low} V and {high} V",
            self.state.name(),
            self.model.name,
            self.column.name()
        );
        while high - low > RESOLUTION {
            let middle = 0.5 * (low + high);
            if residual(middle)?.0 < 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        let volts = 0.5 * (low + high);
        Ok(Solution { volts, conductance: residual(volts)?.1 })
    }
}

/// A DC solution: the pad voltage and the driver's small-signal conductance there, from
/// the slopes of the tables.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Solution {
    pub volts: f64,
    pub conductance: f64,
}

/// The bound on an end: BOUND_PCT of `swing`, or BOUND_FLOOR times the fixture in
/// parallel with the driver, whichever is larger, in V.
pub fn bound(swing: f64, r_fixture: f64, solution: &Solution) -> f64 {
    let parallel = 1.0 / (1.0 / r_fixture + solution.conductance.max(0.0));
    (BOUND_PCT / 100.0 * swing).max(BOUND_FLOOR * parallel)
}

/// The first and last value of one column of one waveform against the DC solutions.
#[derive(Clone, Debug, PartialEq)]
pub struct End {
    pub model: String,
    pub edge: &'static str,
    pub r_fixture: f64,
    pub v_fixture: f64,
    /// iovss or iovdd where V_fixture is 0 or the column's Vcc.
    pub rail: Option<&'static str>,
    pub column: Column,
    pub first: f64,
    pub first_dc: f64,
    pub first_bound: f64,
    pub last: f64,
    pub last_dc: f64,
    pub last_bound: f64,
}

impl End {
    pub fn first_share(&self) -> f64 {
        (self.first - self.first_dc).abs() / self.first_bound
    }

    pub fn last_share(&self) -> f64 {
        (self.last - self.last_dc).abs() / self.last_bound
    }

    /// The larger share of the two ends, NaN when either cannot be formed.
    pub fn share(&self) -> f64 {
        let (first, last) = (self.first_share(), self.last_share());
        if first.is_nan() || last.is_nan() { f64::NAN } else { first.max(last) }
    }

    pub fn passes(&self) -> bool {
        self.share() <= 1.0
    }

    pub fn fixture(&self) -> String {
        match self.rail {
            Some(rail) => format!("{} ohm to {rail} at {} V", self.r_fixture, self.v_fixture),
            None => format!("{} ohm to {} V", self.r_fixture, self.v_fixture),
        }
    }
}

/// A waveform table must hold two or more rows in rising time and every column in full.
fn check_waveform(model: &str, edge: &str, waveform: &Waveform) -> Result<()> {
    let rows = waveform.times.len();
    ensure!(rows >= 2, "{model} {edge} waveform holds {rows} rows, fewer than two");
    ensure!(
        waveform.times.iter().all(|time| time.is_finite()) && waveform.times.windows(2).all(|pair| pair[0] < pair[1]),
        "{model} {edge} waveform: the times do not rise from row to row"
    );
    ensure!(
        waveform.r_fixture.is_finite() && waveform.r_fixture > 0.0 && waveform.v_fixture.iter().all(|v| v.is_finite()),
        "{model} {edge} waveform: the fixture is not a positive resistance to a finite voltage"
    );
    for column in Column::ALL {
        let volts = &waveform.volts[column as usize];
        ensure!(
            volts.len() == rows && volts.iter().all(|volt| volt.is_finite()),
            "{model} {edge} waveform: the {} column does not hold a number in each of its {rows} rows",
            column.name()
        );
    }
    Ok(())
}

/// Every end of every waveform of `file`, in the file's order.
pub fn ends(file: &IbisFile) -> Result<Vec<End>> {
    let mut found = Vec::new();
    for model in &file.models {
        if !model.model_type.drives() {
            ensure!(
                model.rising.is_empty() && model.falling.is_empty(),
                "{} drives nothing and has waveforms",
                model.name
            );
            continue;
        }
        for (edge, list, states) in [
            ("rising", &model.rising, (DriverState::Low, DriverState::High)),
            ("falling", &model.falling, (DriverState::High, DriverState::Low)),
        ] {
            ensure!(!list.is_empty(), "{} has no {edge} waveform", model.name);
            for waveform in list {
                check_waveform(&model.name, edge, waveform)?;
                for column in Column::ALL {
                    let slot = column as usize;
                    let vcc = file.voltage_range[slot];
                    let (r_fixture, v_fixture) = (waveform.r_fixture, waveform.v_fixture[slot]);
                    let solve = |state: DriverState| {
                        Driver { model, column, vcc, state }.solve(r_fixture, v_fixture).with_context(|| {
                            format!("{} {edge} waveform into {r_fixture} ohm to {v_fixture} V", model.name)
                        })
                    };
                    let (before, after) = (solve(states.0)?, solve(states.1)?);
                    let swing = (after.volts - before.volts).abs();
                    let volts = &waveform.volts[slot];
                    found.push(End {
                        model: model.name.clone(),
                        edge,
                        r_fixture,
                        v_fixture,
                        rail: if v_fixture == 0.0 {
                            Some("iovss")
                        } else if v_fixture == vcc {
                            Some("iovdd")
                        } else {
                            None
                        },
                        column,
                        first: volts[0],
                        first_dc: before.volts,
                        first_bound: bound(swing, r_fixture, &before),
                        last: volts[volts.len() - 1],
                        last_dc: after.volts,
                        last_bound: bound(swing, r_fixture, &after),
                    });
                }
            }
        }
    }
    ensure!(!found.is_empty(), "the file holds no waveform");
    Ok(found)
}

/// One line for each end that misses its bound.
pub fn misses(ends: &[End]) -> Vec<String> {
    ends.iter()
        .filter(|end| !end.passes())
        .map(|end| {
            format!(
                "{} {} waveform into {}, {}: first {:.5} V against {:.5} V, last {:.5} V against {:.5} V, {:.2} times \
                 the bound",
                end.model,
                end.edge,
                end.fixture(),
                end.column.name(),
                end.first,
                end.first_dc,
                end.last,
                end.last_dc,
                end.share()
            )
        })
        .collect()
}

/// Checks the waveform ends of `file` and writes the report, which says why when the
/// check cannot run.
pub fn run(file: &IbisFile, report: &Path) -> Result<()> {
    let check = "the waveform ends check failed";
    match ends(file) {
        Ok(ends) => super::write_report(report, &write(file, &ends)?, check, &misses(&ends)),
        Err(error) => {
            let text = format!("{}The check could not run: {error:#}.\n", heading());
            super::write_report(report, &text, check, &[format!("{error:#}")])
        }
    }
}

fn heading() -> String {
    format!(
        "# Waveform ends\n\nThis report is generated by `{COMMAND}` (src/check/waveform_ends.rs). Do not edit it by \
         hand.\n\n"
    )
}

/// The report's text.
pub fn write(file: &IbisFile, ends: &[End]) -> Result<String> {
    let mut text = heading();
    writeln!(
        text,
        "The check compares the first and last value of every [Rising Waveform] and [Falling Waveform] of the IBIS \
         file {}, as our reader parses it, with the DC solution of the file's own I-V tables into the same fixture. \
         A rising waveform starts with the driver low, where [Pulldown], [GND Clamp] and [POWER Clamp] carry the \
         pad current, and ends with it high, where [Pullup] takes the place of [Pulldown]. A falling waveform runs \
         the other way. Each table is linear between its rows, [Pullup] and [POWER Clamp] are read at Vcc minus \
         the pad voltage, and each column takes its own Vcc from [Voltage Range]. The solution is the pad voltage \
         at which the tables carry the fixture's current, found by bisection to {RESOLUTION:e} V.\n",
        file.file_name
    )?;
    writeln!(
        text,
        "An end passes within {BOUND_PCT}% of the swing between the two DC solutions of its column, or within the \
         voltage that {} uA moves the solution, whichever is larger. That voltage is {} uA times the fixture \
         resistance in parallel with the driver's small-signal resistance, which comes from the slopes of the \
         tables' segments at the solution. A share of 100% lies on the bound. Any miss, or a missing or garbled \
         table, fails the check.\n",
        BOUND_FLOOR * 1e6,
        BOUND_FLOOR * 1e6
    )?;

    writeln!(text, "## Results\n")?;
    writeln!(
        text,
        "| model | edge | fixture | column | first (V) | DC before (V) | last (V) | DC after (V) | bound before (mV) | \
         bound after (mV) | worst share of the bound |\n|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|"
    )?;
    for end in ends {
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.5} | {:.5} | {:.5} | {:.5} | {:.3} | {:.3} | {:.1}% |",
            end.model,
            end.edge,
            end.fixture(),
            end.column.name(),
            end.first,
            end.first_dc,
            end.last,
            end.last_dc,
            end.first_bound * 1e3,
            end.last_bound * 1e3,
            end.share() * 100.0
        )?;
    }
    if let Some(worst) = super::largest(ends, End::share) {
        writeln!(
            text,
            "\nThe worst end is the {} waveform of {} into {}, column {}, at {:.1}% of its bound. {} of {} ends miss.",
            worst.edge,
            worst.model,
            worst.fixture(),
            worst.column.name(),
            worst.share() * 100.0,
            ends.iter().filter(|end| !end.passes()).count(),
            ends.len()
        )?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::model::{IvTable, ModelType};

    /// One table for all three columns.
    fn table(rows: &[(f64, f64)]) -> IvTable {
        let currents: Vec<f64> = rows.iter().map(|(_, current)| *current).collect();
        IvTable {
            voltages: rows.iter().map(|(voltage, _)| *voltage).collect(),
            currents: [(); 3].map(|_| currents.clone()),
        }
    }

    /// A driver whose pulldown bends at 1 V and whose pullup is 100 ohm, with no clamp
    /// current, and a rising and a falling waveform that start and end as `volts` say.
    fn model(rising: [f64; 2], falling: [f64; 2]) -> IbisModel {
        let zero = table(&[(-3.6, 0.0), (7.2, 0.0)]);
        let waveform = |[first, last]: [f64; 2]| Waveform {
            r_fixture: 50.0,
            v_fixture: [3.3; 3],
            times: vec![0.0, 1e-9, 2e-9],
            volts: [(); 3].map(|_| vec![first, 0.5 * (first + last), last]),
        };
        IbisModel {
            name: "sg13g2_IOPadOut4mA".to_string(),
            model_type: ModelType::Output,
            c_comp: [1e-12; 3],
            vinl: None,
            vinh: None,
            pulldown: Some(table(&[(-3.6, -0.036), (0.0, 0.0), (1.0, 0.02), (7.2, 0.05)])),
            pullup: Some(table(&[(-3.6, 0.036), (7.2, -0.072)])),
            gnd_clamp: zero.clone(),
            power_clamp: zero,
            ramp: None,
            rising: vec![waveform(rising)],
            falling: vec![waveform(falling)],
        }
    }

    fn file(model: IbisModel) -> IbisFile {
        IbisFile {
            file_name: "wholepad_sg13g2_io.ibs".to_string(),
            file_rev: "0.1".to_string(),
            component: "wholepad_sg13g2_io".to_string(),
            manufacturer: "IHP".to_string(),
            comment: Vec::new(),
            notes: Vec::new(),
            voltage_range: [3.3; 3],
            temperature_range: [25.0, 125.0, -40.0],
            models: vec![model],
        }
    }

    /// Into 50 ohm to 3.3 V the pulldown holds the pad on its segment above 1 V, where
    /// 3.3/50 - V/50 = 0.02 + (V - 1) 0.03/6.2, and the pullup holds it at 3.3 V.
    fn low() -> f64 {
        (3.3 / 50.0 - 0.02 + 0.03 / 6.2) / (1.0 / 50.0 + 0.03 / 6.2)
    }

    #[test]
    fn a_dc_solution_agrees_with_a_hand_calculation() {
        let model = model([0.0, 0.0], [0.0, 0.0]);
        let driver = Driver { model: &model, column: Column::Min, vcc: 3.3, state: DriverState::Low };
        let solution = driver.solve(50.0, 3.3).unwrap();
        assert!((solution.volts - 2.046753).abs() < 1e-6, "{solution:?}");
        assert!((solution.volts - low()).abs() < 1e-10, "{solution:?} against {}", low());
        assert!((solution.conductance - 0.03 / 6.2).abs() < 1e-12, "{solution:?}");

        // 50 ohm in parallel with 6.2/0.03 ohm is 40.26 ohm, so 50 uA moves the pad by
        // 2.013 mV, more than 2% of a 60 mV swing and less than 2% of a 120 mV one.
        let floor = 50e-6 / (1.0 / 50.0 + 0.03 / 6.2);
        assert!((bound(0.06, 50.0, &solution) - floor).abs() < 1e-15);
        assert!((bound(0.12, 50.0, &solution) - 0.0024).abs() < 1e-15);

        let high = Driver { state: DriverState::High, ..driver }.solve(50.0, 3.3).unwrap();
        assert!((high.volts - 3.3).abs() < 1e-10, "{high:?}");
        assert!(Driver { state: DriverState::Off, ..driver }.solve(50.0, 3.3).is_err());
    }

    #[test]
    fn an_end_just_past_its_bound_fails_and_one_just_inside_passes() {
        let swing = 3.3 - low();
        let bound = BOUND_PCT / 100.0 * swing;
        for (share, passes) in [(0.999, true), (1.001, false)] {
            let ends = ends(&file(model([low() + share * bound, 3.3], [3.3, low()]))).unwrap();
            assert_eq!(ends.len(), 6);
            assert!(ends.iter().all(|end| (end.first_bound - bound).abs() < 1e-12), "{ends:?}");
            let rising = &ends[0];
            assert!((rising.first_share() - share).abs() < 1e-6, "{rising:?}");
            assert_eq!(rising.passes(), passes, "{rising:?}");
            assert_eq!(misses(&ends).len(), if passes { 0 } else { 3 });
            assert!(ends[3..].iter().all(End::passes), "{ends:?}");
        }

        // The last value of a falling edge misses below its solution.
        let ends = ends(&file(model([low(), 3.3], [3.3, low() - 1.001 * bound]))).unwrap();
        assert_eq!(misses(&ends).len(), 3);
        assert!(
            misses(&ends)[0].contains("falling waveform into 50 ohm to iovdd at 3.3 V, typ"),
            "{:?}",
            misses(&ends)
        );
    }

    #[test]
    fn unequal_misses_in_either_order_give_the_same_worst() {
        let swing = 3.3 - low();
        let bound = BOUND_PCT / 100.0 * swing;
        let first = ends(&file(model([low() + 0.5 * bound, 3.3 - 0.8 * bound], [3.3, low()]))).unwrap();
        let last = ends(&file(model([low() + 0.8 * bound, 3.3 - 0.5 * bound], [3.3, low()]))).unwrap();
        assert!((first[0].share() - 0.8).abs() < 1e-6 && (last[0].share() - 0.8).abs() < 1e-6);

        // The rising typ end at 0.8 of its bound, a falling one at 0.3 and a rising min one at 0.6.
        let falling = ends(&file(model([low(), 3.3], [3.3 - 0.3 * bound, low()]))).unwrap()[3].clone();
        let mut min = first[1].clone();
        min.last = 3.3 - 0.6 * bound;
        let mut listed = vec![falling, first[0].clone(), min];
        let worst = super::super::largest(&listed, End::share).unwrap().clone();
        assert_eq!((worst.edge, worst.column), ("rising", Column::Typ));
        listed.reverse();
        assert_eq!(super::super::largest(&listed, End::share), Some(&worst));
        let text = write(&file(model([0.0; 2], [0.0; 2])), &listed).unwrap();
        assert!(text.contains("The worst end is the rising waveform of sg13g2_IOPadOut4mA"), "{text}");
    }

    #[test]
    fn a_missing_or_garbled_table_fails() {
        let good = model([low(), 3.3], [3.3, low()]);
        assert!(ends(&file(good.clone())).is_ok());

        let mut missing = good.clone();
        missing.falling.clear();
        assert!(ends(&file(missing)).unwrap_err().to_string().contains("has no falling waveform"));
        let mut missing = good.clone();
        missing.pulldown = None;
        assert!(format!("{:#}", ends(&file(missing)).unwrap_err()).contains("has no [Pulldown]"));

        let mut short = good.clone();
        short.rising[0].volts[2].pop();
        assert!(ends(&file(short)).unwrap_err().to_string().contains("the max column does not hold a number"));
        let mut garbled = good.clone();
        garbled.falling[0].volts[1][1] = f64::NAN;
        assert!(ends(&file(garbled)).unwrap_err().to_string().contains("the min column does not hold a number"));
        let mut backwards = good.clone();
        backwards.rising[0].times.swap(0, 1);
        assert!(ends(&file(backwards)).is_err());
        let mut table = good.clone();
        table.pullup.as_mut().unwrap().currents[0][1] = f64::NAN;
        assert!(ends(&file(table)).is_err());

        let mut input = good;
        input.model_type = ModelType::Input;
        assert!(ends(&file(input)).unwrap_err().to_string().contains("drives nothing and has waveforms"));

        let path = std::env::temp_dir().join(format!("wholepad-waveform-ends-{}.md", std::process::id()));
        let mut empty = model([low(), 3.3], [3.3, low()]);
        empty.rising.clear();
        assert!(run(&file(empty), &path).is_err());
        assert!(std::fs::read_to_string(&path).unwrap().contains("The check could not run"));
    }
}
