use std::collections::BTreeMap;

use anyhow::{Context, Result, anyhow, bail, ensure};

use super::cells::{ArcSpec, CHARACTERISED, CellSpec, Edge, Supply};
use super::decks::{Recipe, T_START, corner_values, figure, include_path, ramp_time, supply_voltage};
use super::grid;
use super::library::Plan;
use super::model::{Column, Ramp, Waveform};
use super::netlists::Netlist;
use crate::kit::Corner;
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Outcome};

const TEMPLATE: &str = include_str!("../../templates/waveform.sp");

/// Every fixture is this resistance from the pad to one rail, in ohm.
pub const R_FIXTURE: f64 = 50.0;

/// [Ramp] runs between these shares of the swing.
pub const LOWER_SHARE: f64 = 0.2;
pub const UPPER_SHARE: f64 = 0.8;

/// The pad is sampled every SAMPLE_STEP_PS from the start of the c2p ramp until SETTLE
/// after its end.
pub const SAMPLE_STEP_PS: i64 = 10;
pub const SETTLE: f64 = 20e-9;

/// Over the last SETTLED_SPAN of a run the pad may move by no more than SETTLED_SHARE of
/// its swing. A table ends at the first sample from which every column stays within
/// SETTLED_SHARE of its swing of its last sample.
pub const SETTLED_SPAN: f64 = 5e-9;
pub const SETTLED_SHARE: f64 = 0.001;

/// A sample becomes a row where the straight line between the rows around it misses the
/// sample by more than this share of the column's swing.
pub const ROW_SHARE: f64 = 0.002;

/// The rail at the far end of a fixture.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Fixture {
    Ground,
    Power,
}

impl Fixture {
    /// In the order each model lists its waveforms.
    pub const ALL: [Fixture; 2] = [Fixture::Ground, Fixture::Power];

    pub fn rail(self) -> &'static str {
        match self {
            Fixture::Ground => Supply::Pad.ground(),
            Fixture::Power => Supply::Pad.power(),
        }
    }

    pub fn volts(self, corner: &Corner) -> f64 {
        match self {
            Fixture::Ground => 0.0,
            Fixture::Power => corner.iovdd,
        }
    }

    /// The fixture that an edge pulls against, which [Ramp] takes.
    pub fn opposite(edge: Edge) -> Fixture {
        match edge {
            Edge::Rise => Fixture::Ground,
            Edge::Fall => Fixture::Power,
        }
    }
}

/// The cells whose IBIS model drives the pad, in the library's order.
pub fn drivers() -> Vec<&'static CellSpec> {
    CHARACTERISED.iter().filter(|cell| cell.driving_arc().is_some()).collect()
}

/// One transient of a driver at one corner: c2p ramps with `slew` (ns) and the pad drives
/// R_FIXTURE to the rail of `fixture`.
pub struct WaveformRun<'a> {
    pub corner: &'a Corner,
    pub cell: &'a CellSpec,
    pub edge: Edge,
    pub fixture: Fixture,
    pub slew: f64,
}

impl WaveformRun<'_> {
    pub fn name(&self) -> String {
        format!("ibis/waveform/{}/{}/{}.{}", self.corner.name, self.cell.name, self.edge.name(), self.fixture.rail())
    }

    fn arc(&self) -> Result<&ArcSpec> {
        self.cell.driving_arc().ok_or_else(|| anyhow!("{} has no c2p to pad arc", self.cell.name))
    }

    /// The c2p ramp from rail to rail, in s.
    pub fn ramp(&self) -> Result<f64> {
        Ok(ramp_time(self.corner, self.arc()?.input_edge(self.edge), self.slew * 1e-9))
    }

    /// Sample times from the start of the c2p ramp, in ps, the last SETTLE after its end.
    pub fn samples(&self) -> Result<Vec<i64>> {
        let count = ((self.ramp()? + SETTLE) * 1e12 / SAMPLE_STEP_PS as f64).ceil() as i64;
        Ok((0..=count).map(|index| index * SAMPLE_STEP_PS).collect())
    }

    pub fn deck(&self, netlist: &Netlist, recipe: Recipe) -> Result<Deck> {
        let corner = self.corner;
        let arc = self.arc()?;
        let samples = self.samples()?;
        let start = (T_START * 1e12).round() as i64;
        let last = start + samples.last().copied().unwrap_or(0);

        // ngspice cannot find a value at the very last time point, so we run a little past it.
        let stop = (last + 100) as f64 / 1e12;
        let title = format!(
            "{} [{} Waveform] at {}, c2p slew {} ns, {R_FIXTURE} ohm to {}",
            self.cell.name,
            match self.edge {
                Edge::Rise => "Rising",
                Edge::Fall => "Falling",
            },
            corner.name,
            self.slew,
            self.fixture.rail()
        );
        let name = self.name();
        let mut values = corner_values(corner, include_path(&name, &netlist.path), title, &recipe.settled(), stop);

        let high = supply_voltage(corner, self.cell.pin("c2p").supply);
        let (v_start, v_end) = match arc.input_edge(self.edge) {
            Edge::Rise => (0.0, high),
            Edge::Fall => (high, 0.0),
        };
        let ties = arc
            .ties
            .iter()
            .map(|(pin, level)| {
                let voltage =
                    if level.high(self.edge) { supply_voltage(corner, self.cell.pin(pin).supply) } else { 0.0 };
                format!("Vtie_{pin} {pin} 0 {voltage}")
            })
            .collect::<Vec<_>>()
            .join("\n");
        values.insert("ports", netlist.ports.join(" "));
        values.insert("cell", self.cell.name.to_string());
        values.insert("ties", ties);
        values.insert("v_start", format!("{v_start}"));
        values.insert("v_end", format!("{v_end}"));
        values.insert("t_start", format!("{T_START:e}"));
        values.insert("t_end", format!("{:e}", T_START + self.ramp()?));
        values.insert("fixture_rail", self.fixture.rail().to_string());
        values.insert("r_fixture", format!("{R_FIXTURE}"));
        values.insert("step", "1p".to_string());

        let span = (SETTLED_SPAN * 1e12).round() as i64;
        let mut measures = vec![format!(".meas tran v_moving pp v(pad) from={}p to={last}p", last - span)];
        let mut expect = vec!["v_moving".to_string()];
        for (index, sample) in samples.iter().enumerate() {
            measures.push(format!(".meas tran v{index} find v(pad) at={}p", start + sample));
            expect.push(format!("v{index}"));
        }
        values.insert("measures", measures.join("\n"));
        Ok(Deck { name, text: render(TEMPLATE, &values)?, expect })
    }

    /// The pad voltage at every sample, which must swing in the sense of the edge and end
    /// settled.
    pub fn read(&self, outcome: &Outcome) -> Result<Vec<f64>> {
        let count = self.samples()?.len();
        let volts = (0..count).map(|index| figure(outcome, &format!("v{index}"))).collect::<Result<Vec<_>>>()?;
        let swing = volts[count - 1] - volts[0];
        let sensed = match self.edge {
            Edge::Rise => swing > 0.0,
            Edge::Fall => swing < 0.0,
        };
        ensure!(sensed, "the pad went from {} V to {} V on a {} edge", volts[0], volts[count - 1], self.edge.name());
        let moving = figure(outcome, "v_moving")?;
        ensure!(
            moving <= SETTLED_SHARE * swing.abs(),
            "the pad still moves by {moving:e} V over the last {} ns, more than {}% of its {} V swing",
            SETTLED_SPAN * 1e9,
            SETTLED_SHARE * 100.0,
            swing.abs()
        );
        Ok(volts)
    }
}

/// The index of the first sample from which every column stays within SETTLED_SHARE of
/// its swing of its own last sample.
pub fn settled_end(columns: &[Vec<f64>]) -> usize {
    columns
        .iter()
        .map(|volts| {
            let last = volts[volts.len() - 1];
            let band = SETTLED_SHARE * (last - volts[0]).abs();
            volts.iter().rposition(|volt| (volt - last).abs() > band).map_or(0, |index| index + 1)
        })
        .max()
        .unwrap_or(0)
}

/// The rows of a table, as indices of `times`, from the first sample to `end`. Where the
/// straight line between two rows misses a column's sample between them by more than
/// ROW_SHARE of that column's swing, the sample nearest their middle becomes a row, until
/// no line misses.
pub fn pick_rows(times: &[f64], columns: &[Vec<f64>], end: usize) -> Vec<usize> {
    let bounds: Vec<f64> = columns.iter().map(|volts| ROW_SHARE * (volts[end] - volts[0]).abs()).collect();
    let line_misses = |first: usize, last: usize| {
        (first + 1..last).any(|between| {
            columns.iter().zip(&bounds).any(|(volts, bound)| {
                let share = (times[between] - times[first]) / (times[last] - times[first]);
                let line = volts[first] + share * (volts[last] - volts[first]);
                (line - volts[between]).abs() > *bound
            })
        })
    };
    crate::table::refine_rows(vec![0, end], line_misses)
}

/// The table of three columns' samples, taken at `samples` ps from the start of a c2p
/// ramp of `ramp` s, with time zero at the ramp's middle.
pub fn table(samples: &[i64], ramp: f64, columns: &[Vec<f64>; 3], v_fixture: [f64; 3]) -> Result<Waveform> {
    for volts in columns {
        ensure!(volts.len() == samples.len(), "{} samples for {} sample times", volts.len(), samples.len());
    }
    let times: Vec<f64> = samples.iter().map(|sample| *sample as f64 * 1e-12 - ramp / 2.0).collect();
    let end = settled_end(columns);
    ensure!(end > 0, "the pad never left its starting level");
    let rows = pick_rows(&times, columns, end);
    Ok(Waveform {
        r_fixture: R_FIXTURE,
        v_fixture,
        times: rows.iter().map(|&row| times[row]).collect(),
        volts: [0, 1, 2].map(|column| rows.iter().map(|&row| columns[column][row]).collect()),
    })
}

/// dV and dt between LOWER_SHARE and UPPER_SHARE of the swing from a waveform's first row
/// to its last, each crossing straight between the rows around it.
pub fn slope(edge: Edge, times: &[f64], volts: &[f64]) -> Result<(f64, f64)> {
    ensure!(times.len() >= 2 && times.len() == volts.len(), "{} times for {} voltages", times.len(), volts.len());
    let (first, last) = (volts[0], volts[volts.len() - 1]);
    let swing = last - first;
    let sensed = match edge {
        Edge::Rise => swing > 0.0,
        Edge::Fall => swing < 0.0,
    };
    ensure!(sensed, "the waveform goes from {first} V to {last} V, which is no {} edge", edge.name());
    let crossing = |share: f64| -> Result<f64> {
        let level = first + share * swing;
        let index = (1..volts.len())
            .find(|&index| (volts[index] - level) * swing >= 0.0)
            .ok_or_else(|| anyhow!("the waveform never crosses {level} V"))?;
        let (t0, t1, v0, v1) = (times[index - 1], times[index], volts[index - 1], volts[index]);
        Ok(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    };
    let dt = crossing(UPPER_SHARE)? - crossing(LOWER_SHARE)?;
    ensure!(
        dt > 0.0,
        "the waveform crosses {}% of its swing no later than {}%",
        UPPER_SHARE * 100.0,
        LOWER_SHARE * 100.0
    );
    Ok(((UPPER_SHARE - LOWER_SHARE) * swing.abs(), dt))
}

/// The one waveform of `list` into R_FIXTURE to `v_fixture`.
fn into<'a>(list: &'a [Waveform], v_fixture: [f64; 3], what: &str) -> Result<&'a Waveform> {
    let mut found = list.iter().filter(|waveform| waveform.r_fixture == R_FIXTURE && waveform.v_fixture == v_fixture);
    let waveform =
        found.next().ok_or_else(|| anyhow!("there is no {what} waveform into {R_FIXTURE} ohm to {v_fixture:?} V"))?;
    ensure!(found.next().is_none(), "there are two {what} waveforms into {R_FIXTURE} ohm to {v_fixture:?} V");
    Ok(waveform)
}

/// [Ramp] from a model's waveforms into R_FIXTURE to the opposite rail, with `vcc` the
/// pad supply of each column.
pub fn ramp(rising: &[Waveform], falling: &[Waveform], vcc: [f64; 3]) -> Result<Ramp> {
    let edge = |edge: Edge, list: &[Waveform], v_fixture: [f64; 3]| -> Result<[(f64, f64); 3]> {
        let waveform = into(list, v_fixture, edge.name())?;
        let mut steps = [(0.0, 0.0); 3];
        for (slot, column) in Column::ALL.into_iter().enumerate() {
            steps[slot] = slope(edge, &waveform.times, &waveform.volts[slot])
                .with_context(|| format!("the {} column of the {} waveform", column.name(), edge.name()))?;
        }
        Ok(steps)
    };
    Ok(Ramp { rise: edge(Edge::Rise, rising, [0.0; 3])?, fall: edge(Edge::Fall, falling, vcc)?, r_load: R_FIXTURE })
}

/// The corners must come in Column order, each the one that its column names.
fn check_columns(names: [&str; 3]) -> Result<()> {
    for (column, name) in Column::ALL.into_iter().zip(names) {
        if name != column.corner() {
            bail!("the {} column takes {}, and was given {name}", column.name(), column.corner());
        }
    }
    Ok(())
}

/// The waveforms of one driver, each list in Fixture order.
#[derive(Clone, Debug, PartialEq)]
pub struct Driven {
    pub cell: String,
    pub rising: Vec<Waveform>,
    pub falling: Vec<Waveform>,
}

pub struct Waveforms {
    pub drivers: Vec<Driven>,
    pub runs: usize,
    /// ngspice CPU of every run, as each run or its cache entry records it, in s.
    pub cpu_s: f64,
    /// Runs that the cache did not hold.
    pub fresh: usize,
}

/// The waveforms of `cells`, with `corners` in Column order.
pub fn waveforms(plan: &Plan, corners: [&Corner; 3], cells: &[&CellSpec]) -> Result<Waveforms> {
    check_columns(corners.map(|corner| corner.name.as_str()))?;

    // Slews
    let mut slews = Vec::new();
    for cell in cells {
        let arc = cell.driving_arc().ok_or_else(|| anyhow!("{} has no c2p to pad arc", cell.name))?;
        slews.push(grid::read(plan.root, cell, arc)?.index_1[0]);
    }

    // Decks
    let mut runs = Vec::new();
    let mut decks = Vec::new();
    for (cell, &slew) in cells.iter().zip(&slews) {
        let netlist =
            plan.netlists.get(cell.name).ok_or_else(|| anyhow!("no netlist is prepared for {}", cell.name))?;
        for edge in [Edge::Rise, Edge::Fall] {
            for fixture in Fixture::ALL {
                for corner in corners {
                    let run = WaveformRun { corner, cell, edge, fixture, slew };
                    decks.push(run.deck(netlist, plan.recipe(corner)?)?);
                    runs.push(run);
                }
            }
        }
    }

    // Runs
    let mut tally = Waveforms { drivers: Vec::new(), runs: 0, cpu_s: 0.0, fresh: 0 };
    let mut samples = BTreeMap::new();
    let mut failures = Vec::new();
    for ((run, deck), outcome) in runs.iter().zip(&decks).zip(plan.runner.run_all(&decks, "waveforms")) {
        let read = outcome.and_then(|outcome| {
            tally.runs += 1;
            tally.cpu_s += outcome.cpu_s;
            tally.fresh += usize::from(!outcome.cached);
            run.read(&outcome).with_context(|| format!("in {}", deck.name))
        });
        match read {
            Ok(volts) => {
                samples.insert((run.cell.name, run.edge, run.fixture, run.corner.name.as_str()), volts);
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} waveform runs failed:\n{}", failures.len(), decks.len(), failures.join("\n"));
    }

    // Tables
    for (cell, &slew) in cells.iter().zip(&slews) {
        let mut driven = Driven { cell: cell.name.to_string(), rising: Vec::new(), falling: Vec::new() };
        for edge in [Edge::Rise, Edge::Fall] {
            for fixture in Fixture::ALL {
                let runs = corners.map(|corner| WaveformRun { corner, cell, edge, fixture, slew });
                let ramp = runs[0].ramp()?;
                for run in &runs[1..] {
                    let other = run.ramp()?;
                    ensure!(
                        other == ramp,
                        "the c2p ramp of {} takes {other:e} s at {} and {ramp:e} s at {}, so the columns cannot \
                         share one time list",
                        cell.name,
                        run.corner.name,
                        corners[0].name
                    );
                }
                let columns = corners.map(|corner| {
                    samples
                        .remove(&(cell.name, edge, fixture, corner.name.as_str()))
                        .ok_or_else(|| anyhow!("no {} run of {} at {}", edge.name(), cell.name, corner.name))
                });
                let [typ, min, max] = columns;
                let columns = [typ?, min?, max?];
                let waveform = table(&runs[0].samples()?, ramp, &columns, corners.map(|corner| fixture.volts(corner)))
                    .with_context(|| {
                        format!("{} {} into {R_FIXTURE} ohm to {}", cell.name, edge.name(), fixture.rail())
                    })?;
                match edge {
                    Edge::Rise => driven.rising.push(waveform),
                    Edge::Fall => driven.falling.push(waveform),
                }
            }
        }
        tally.drivers.push(driven);
    }
    Ok(tally)
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};

    use super::*;

    fn assert_near(found: f64, expected: f64) {
        assert!((found - expected).abs() <= 1e-12 * expected.abs(), "{found:e} against {expected:e}");
    }

    #[test]
    fn twenty_and_eighty_percent_of_both_edges() {
        // Rise from 0.1 V to 2.9 V: 20% is 0.66 V, a quarter of the way from 0.1 V at 1 ns
        // to 2.34 V at 2 ns, and 80% is 2.34 V, reached at 2 ns.
        let times = [0.0, 1e-9, 2e-9, 3e-9];
        let (dv, dt) = slope(Edge::Rise, &times, &[0.1, 0.1, 2.34, 2.9]).unwrap();
        assert_near(dv, 1.68);
        assert_near(dt, 0.75e-9);

        // Fall from 3.2 V to 0.4 V: 20% down is 2.64 V and 80% is 0.96 V, with a straight
        // line from 3.2 V at 0 to 0.4 V at 2 ns.
        let (dv, dt) = slope(Edge::Fall, &[0.0, 2e-9, 3e-9], &[3.2, 0.4, 0.4]).unwrap();
        assert_near(dv, 1.68);
        assert_near(dt, 1.2e-9);

        // A waveform read as the other edge, or flat, fails.
        assert!(slope(Edge::Fall, &times, &[0.1, 0.1, 2.34, 2.9]).is_err());
        assert!(slope(Edge::Rise, &[0.0, 2e-9, 3e-9], &[3.2, 0.4, 0.4]).is_err());
        assert!(slope(Edge::Rise, &[0.0, 1e-9], &[1.0, 1.0]).is_err());
        assert!(slope(Edge::Rise, &[0.0], &[1.0]).is_err());
    }

    fn waveform(v_fixture: [f64; 3], from: f64, to: f64) -> Waveform {
        let times = vec![0.0, 1e-9, 2e-9];
        Waveform { r_fixture: R_FIXTURE, v_fixture, times, volts: [(), (), ()].map(|_| vec![from, to, to]) }
    }

    #[test]
    fn ramps_take_the_waveform_into_the_opposite_rail() {
        let vcc = [3.3, 3.0, 3.6];
        let rising = [waveform([0.0; 3], 0.0, 1.0), waveform(vcc, 2.0, 3.3)];
        let falling = [waveform([0.0; 3], 1.0, 0.0), waveform(vcc, 3.3, 1.3)];
        let ramp = ramp(&rising, &falling, vcc).unwrap();

        // The rise swings 1 V into iovss and the fall 2 V into iovdd, each in 1 ns.
        for slot in 0..3 {
            assert_near(ramp.rise[slot].0, 0.6);
            assert_near(ramp.rise[slot].1, 0.6e-9);
            assert_near(ramp.fall[slot].0, 1.2);
            assert_near(ramp.fall[slot].1, 0.6e-9);
        }
        assert_eq!(ramp.r_load, 50.0);

        let swapped = [rising[1].clone(), rising[0].clone()];
        assert_eq!(super::ramp(&swapped, &falling, vcc).unwrap(), ramp);
        assert!(super::ramp(&rising[1..], &falling, vcc).is_err());
        assert!(super::ramp(&rising, &falling[..1], vcc).is_err());
        assert!(super::ramp(&[rising[0].clone(), rising[0].clone()], &falling, vcc).is_err());
    }

    #[test]
    fn tables_end_where_every_column_has_settled() {
        // Column typ settles within 0.1% at sample 3 and min at sample 5. Max swings 10 V,
        // so its band of 10 mV holds it from sample 2 on.
        let typ = vec![0.0, 0.5, 0.99, 1.0, 1.0, 1.0, 1.0];
        let min = vec![0.0, 0.2, 0.5, 0.9, 0.998, 1.0, 1.0];
        let max = vec![0.0, 9.0, 9.995, 10.0, 10.0, 10.0, 10.0];
        assert_eq!(settled_end(&[typ.clone(), min.clone(), max.clone()]), 5);
        assert_eq!(settled_end(&[max.clone(), typ.clone()]), 3);
        assert_eq!(settled_end(&[min.clone(), typ.clone()]), 5);

        let samples: Vec<i64> = (0..7).map(|index| index * 10).collect();
        let table = table(&samples, 25e-12, &[typ, min, max], [0.0; 3]).unwrap();
        assert_eq!(table.times.first(), Some(&-12.5e-12));
        assert_near(*table.times.last().unwrap(), 37.5e-12);
        assert_eq!(table.volts[1].last(), Some(&1.0));
    }

    #[test]
    fn lines_between_rows_miss_no_sample_by_more_than_the_share() {
        // A straight edge with one sample 0.2% of the swing off the line, just inside, and
        // then just past.
        let times: Vec<f64> = (0..=8).map(|index| f64::from(index)).collect();
        let straight: Vec<f64> = times.iter().map(|time| time / 8.0).collect();
        assert_eq!(pick_rows(&times, &[straight.clone()], 8), [0, 8]);
        let mut bent = straight.clone();
        bent[6] += 0.00199;
        assert_eq!(pick_rows(&times, &[straight.clone(), bent.clone()], 8), [0, 8]);
        bent[6] += 0.00002;
        assert_eq!(pick_rows(&times, &[bent.clone()], 8), [0, 4, 6, 8]);
        assert_eq!(pick_rows(&times, &[straight.clone(), bent.clone()], 8), pick_rows(&times, &[bent, straight], 8));

        // An exponential edge: every line between rows stays within the share of every
        // sample between them.
        let times: Vec<f64> = (0..=2000).map(|index| f64::from(index) * 1e-11).collect();
        let edge: Vec<f64> = times.iter().map(|time| 1.0 - (-time / 3e-10).exp()).collect();
        let end = settled_end(&[edge.clone()]);
        let rows = pick_rows(&times, &[edge.clone()], end);
        assert!(rows.len() < 100, "{} rows", rows.len());
        for pair in rows.windows(2) {
            for between in pair[0]..=pair[1] {
                let share = (times[between] - times[pair[0]]) / (times[pair[1]] - times[pair[0]]);
                let line = edge[pair[0]] + share * (edge[pair[1]] - edge[pair[0]]);
                assert!((line - edge[between]).abs() <= ROW_SHARE * (edge[end] - edge[0]), "sample {between}");
            }
        }
    }

    fn outcome(volts: &[f64], moving: f64) -> Outcome {
        let mut figures: Vec<(String, f64)> =
            volts.iter().enumerate().map(|(index, volt)| (format!("v{index}"), *volt)).collect();
        figures.push(("v_moving".to_string(), moving));
        let named: Vec<(&str, f64)> = figures.iter().map(|(name, value)| (name.as_str(), *value)).collect();
        Outcome::measured(&named)
    }

    fn corner() -> Corner {
        let fixture =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        let text = std::fs::read_to_string(&fixture).unwrap();
        let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set"));
        let models = root.join(crate::kit::KIT).join("libs.tech/ngspice/models");
        crate::kit::liberty::corner_from(&fixture.with_file_name("sg13g2_io_typ_1p2V_3p3V_25C.lib"), &text, &models)
            .unwrap()
    }

    fn netlist() -> Netlist {
        let ports = ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"];
        Netlist { path: PathBuf::from("/build/netlists/cell.spi"), ports: ports.map(String::from).to_vec() }
    }

    #[test]
    fn runs_must_swing_in_the_edges_sense_and_settle() {
        let corner = corner();
        let cell = super::super::cells::characterised("sg13g2_IOPadTriOut16mA").unwrap();
        let rise = WaveformRun { corner: &corner, cell, edge: Edge::Rise, fixture: Fixture::Ground, slew: 0.02 };
        let fall = WaveformRun { edge: Edge::Fall, ..rise };
        let count = rise.samples().unwrap().len();
        let ramp =
            |from: f64, to: f64| -> Vec<f64> { (0..count).map(|index| if index < 10 { from } else { to }).collect() };

        // The swing is 2.8 V, so the end may move by 2.8 mV.
        assert!(rise.read(&outcome(&ramp(0.1, 2.9), 2.79e-3)).is_ok());
        assert!(rise.read(&outcome(&ramp(0.1, 2.9), 2.81e-3)).is_err());
        assert!(fall.read(&outcome(&ramp(2.9, 0.1), 2.79e-3)).is_ok());
        assert!(fall.read(&outcome(&ramp(0.1, 2.9), 0.0)).is_err());
        assert!(rise.read(&outcome(&ramp(2.9, 0.1), 0.0)).is_err());

        // A missing or garbled sample fails.
        let mut volts = ramp(0.1, 2.9);
        volts[5] = f64::NAN;
        assert!(rise.read(&outcome(&volts, 0.0)).is_err());
        let error = rise.read(&outcome(&ramp(0.1, 2.9)[..count - 1], 0.0)).unwrap_err().to_string();
        assert!(error.contains(&format!("v{}", count - 1)), "{error}");
    }

    #[test]
    fn decks_load_their_fixture_and_sample_from_the_ramp_on() {
        let corner = corner();
        let recipe = Recipe { max_step: 5e-12, autostop: true };
        let cell = super::super::cells::characterised("sg13g2_IOPadTriOut16mA").unwrap();
        let rise = WaveformRun { corner: &corner, cell, edge: Edge::Rise, fixture: Fixture::Ground, slew: 0.02 };
        let fall = WaveformRun { edge: Edge::Fall, fixture: Fixture::Power, ..rise };

        // 0.02 ns between the kit's 10% and 90% is a 25 ps ramp from 0.5 ns, and the
        // samples run 20.025 ns on from there in 10 ps steps.
        assert_eq!(rise.samples().unwrap().len(), 2004);
        let deck = rise.deck(&netlist(), recipe).unwrap();
        let text = &deck.text;
        assert_eq!(deck.name, "ibis/waveform/typ_1p2V_3p3V_25C/sg13g2_IOPadTriOut16mA/rise.iovss");
        assert!(text.contains("Vstimulus c2p 0 PWL(0 0 5e-10 0 5.25e-10 1.2)"), "{text}");
        assert!(text.contains("Rfixture pad iovss 50\n"), "{text}");
        assert!(text.contains("Vtie_c2p_en c2p_en 0 1.2\n"), "{text}");
        assert!(text.contains("* ngspice's default options\n"), "{text}");
        assert!(text.contains(".meas tran v0 find v(pad) at=500p\n"), "{text}");
        assert!(text.contains(".meas tran v2003 find v(pad) at=20530p\n"), "{text}");
        assert!(text.contains(".meas tran v_moving pp v(pad) from=15530p to=20530p\n"), "{text}");
        assert!(text.contains(".tran 1p 2.063e-8 0 5e-12\n"), "{text}");
        assert!(text.contains(".global sub!\nVsubstrate sub! iovss 0\n"), "{text}");
        assert_eq!(deck.expect.len(), 2005);

        let text = fall.deck(&netlist(), recipe).unwrap().text;
        assert!(text.contains("Vstimulus c2p 0 PWL(0 1.2 5e-10 1.2 5.25e-10 0)"), "{text}");
        assert!(text.contains("Rfixture pad iovdd 50\n"), "{text}");

        let output = super::super::cells::characterised("sg13g2_IOPadOut4mA").unwrap();
        let text = WaveformRun { cell: output, ..rise }.deck(&netlist(), recipe).unwrap().text;
        assert!(!text.contains("c2p_en 0"), "{text}");
    }

    #[test]
    fn columns_take_their_own_corners() {
        let [typ, min, max] = Column::ALL.map(Column::corner);
        assert!(check_columns([typ, min, max]).is_ok());
        assert!(check_columns([typ, max, min]).is_err());
        assert!(check_columns([min, typ, max]).is_err());
    }

    #[test]
    fn the_five_drivers_have_waveforms() {
        let names: Vec<&str> = drivers().iter().map(|cell| cell.name).collect();
        assert_eq!(
            names,
            [
                "sg13g2_IOPadOut4mA",
                "sg13g2_IOPadOut16mA",
                "sg13g2_IOPadOut30mA",
                "sg13g2_IOPadTriOut16mA",
                "sg13g2_IOPadInOut30mA"
            ]
        );
    }
}
