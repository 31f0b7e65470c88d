use std::collections::BTreeMap;

use anyhow::{Context, Result, anyhow, bail};

use super::cells::{ArcSpec, CHARACTERISED, CellSpec, Edge, Supply, TimingType};
use super::decks::{Recipe, Settings, T_START, corner_values, include_path, ramp_time, supply_voltage};
use super::grid;
use super::library::Plan;
use super::model::{Column, Ramp};
use super::netlists::Netlist;
use crate::kit::Corner;
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Outcome};

const RAMP_TEMPLATE: &str = include_str!("../../templates/ramp.sp");

/// R_load of the [Ramp] fixture, in ohm, from the pad to the rail that the edge leaves.
pub const R_LOAD: f64 = 50.0;

/// [Ramp] runs between these shares of the swing.
pub const LOWER_SHARE: f64 = 0.2;
pub const UPPER_SHARE: f64 = 0.8;

/// The pad settles for this long after the input ramp ends, in seconds.
pub const SETTLE: f64 = 20e-9;

/// Over this last part of SETTLE, in seconds, the settled level may move by no more than
/// SETTLED_SHARE of the swing.
pub const SETTLED_SPAN: f64 = 5e-9;
pub const SETTLED_SHARE: f64 = 0.001;

/// The arc whose c2p edge drives the pad.
fn driving_arc(cell: &CellSpec) -> Option<&ArcSpec> {
    cell.arcs
        .iter()
        .find(|arc| arc.input == "c2p" && arc.output == "pad" && arc.timing_type == TimingType::Combinational)
}

/// The cells whose IBIS model has a [Ramp], in the library's order.
pub fn drivers() -> Vec<&'static CellSpec> {
    CHARACTERISED.iter().filter(|cell| driving_arc(cell).is_some()).collect()
}

/// The pad's level before an edge and its settled level after it, in V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Levels {
    pub before: f64,
    pub after: f64,
}

impl Levels {
    /// The voltage `share` of the way from the level before the edge to the one after it.
    pub fn at(&self, share: f64) -> f64 {
        self.before + share * (self.after - self.before)
    }
}

/// Only finite figures pass, so the comparisons below need no case for NaN.
fn figure(outcome: &Outcome, name: &str) -> Result<f64> {
    match outcome.figures.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        Some(value) => bail!("measure {name} is {value}"),
        None => bail!("the run gave no measure {name}"),
    }
}

/// The levels of a levels run, which must swing in the sense of `edge` and end settled.
pub fn levels(edge: Edge, outcome: &Outcome) -> Result<Levels> {
    let levels = Levels { before: figure(outcome, "v_before")?, after: figure(outcome, "v_after")? };
    let swing = levels.after - levels.before;
    let sensed = match edge {
        Edge::Rise => swing > 0.0,
        Edge::Fall => swing < 0.0,
    };
    if !sensed {
        bail!("the pad went from {} V to {} V on a {} edge", levels.before, levels.after, edge.name());
    }
    let moving = figure(outcome, "v_moving")?;
    if moving > SETTLED_SHARE * swing.abs() {
        bail!(
            "the pad still moves by {moving:e} V over the last {} ns, more than {}% of its {} V swing",
            SETTLED_SPAN * 1e9,
            SETTLED_SHARE * 100.0,
            swing.abs()
        );
    }
    Ok(levels)
}

/// dV and dt of [Ramp] from the crossings run of an edge with these levels, in V and s.
pub fn slope(levels: &Levels, outcome: &Outcome) -> Result<(f64, f64)> {
    let (lower, upper) = (figure(outcome, "t_lower")?, figure(outcome, "t_upper")?);
    let dt = upper - lower;
    if dt <= 0.0 {
        bail!(
            "the pad crossed {}% of its swing at {upper:e} s, not after {}% at {lower:e} s",
            UPPER_SHARE * 100.0,
            LOWER_SHARE * 100.0
        );
    }
    Ok(((UPPER_SHARE - LOWER_SHARE) * (levels.after - levels.before).abs(), dt))
}

/// One edge of a driver's [Ramp] at one corner: c2p ramps with `slew` (ns) and the pad
/// drives R_LOAD to the rail it leaves.
pub struct RampEdge<'a> {
    pub corner: &'a Corner,
    pub cell: &'a CellSpec,
    pub edge: Edge,
    pub slew: f64,
}

impl RampEdge<'_> {
    pub fn name(&self, kind: &str) -> String {
        format!("ramp/{}/{}/{}.{kind}", self.corner.name, self.cell.name, self.edge.name())
    }

    fn arc(&self) -> Result<&ArcSpec> {
        driving_arc(self.cell).ok_or_else(|| anyhow!("{} has no c2p to pad arc", self.cell.name))
    }

    /// End of the input ramp, start of the settled span and the time of the settled level.
    fn window(&self) -> Result<(f64, f64, f64)> {
        let input_edge = self.arc()?.input_edge(self.edge);
        let t_end = T_START + ramp_time(self.corner, input_edge, self.slew * 1e-9);
        Ok((t_end, t_end + (SETTLE - SETTLED_SPAN), t_end + SETTLE))
    }

    fn values(&self, kind: &str, netlist: &Netlist, settings: &Settings) -> Result<BTreeMap<&'static str, String>> {
        let corner = self.corner;
        let arc = self.arc()?;
        let (t_end, _, t_settled) = self.window()?;

        // ngspice cannot find a value at the very last time point, so we run a little past it.
        let stop = t_settled + 0.1e-9;
        let title = format!(
            "{} [Ramp] {} {} at {}, c2p slew {} ns, {R_LOAD} ohm to the rail the pad leaves",
            self.cell.name,
            self.edge.name(),
            kind,
            corner.name,
            self.slew
        );
        let name = self.name(kind);
        let mut values = corner_values(corner, include_path(&name, &netlist.path), title, settings, stop);

        let high = supply_voltage(corner, self.cell.pin("c2p").supply);
        let (v_start, v_end) = match arc.input_edge(self.edge) {
            Edge::Rise => (0.0, high),
            Edge::Fall => (high, 0.0),
        };
        let load_rail = match self.edge {
            Edge::Rise => Supply::Pad.ground(),
            Edge::Fall => Supply::Pad.power(),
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
        values.insert("t_end", format!("{t_end:e}"));
        values.insert("load_rail", load_rail.to_string());
        values.insert("r_load", format!("{R_LOAD}"));
        values.insert("step", "1p".to_string());
        Ok(values)
    }

    /// The run that finds the levels, which always runs on to its settled end.
    pub fn levels_deck(&self, netlist: &Netlist, recipe: Recipe) -> Result<Deck> {
        let (_, t_check, t_settled) = self.window()?;
        let mut values = self.values("levels", netlist, &recipe.settled())?;
        let measures = [
            format!(".meas tran v_before find v(pad) at={T_START:e}"),
            format!(".meas tran v_after find v(pad) at={t_settled:e}"),
            format!(".meas tran v_moving pp v(pad) from={t_check:e} to={t_settled:e}"),
        ];
        values.insert("measures", measures.join("\n"));
        Ok(Deck {
            name: self.name("levels"),
            text: render(RAMP_TEMPLATE, &values)?,
            expect: ["v_before", "v_after", "v_moving"].map(String::from).to_vec(),
        })
    }

    /// The run that finds the crossings of the shares of the swing between `levels`, which
    /// may end at autostop as the recipe's arc decks do.
    pub fn crossings_deck(&self, netlist: &Netlist, recipe: Recipe, levels: &Levels) -> Result<Deck> {
        let mut values = self.values("crossings", netlist, &recipe.arcs())?;
        let edge = self.edge.name();
        let measures = [
            format!(".meas tran t_lower when v(pad)={} {edge}=1", levels.at(LOWER_SHARE)),
            format!(".meas tran t_upper when v(pad)={} {edge}=1", levels.at(UPPER_SHARE)),
        ];
        values.insert("measures", measures.join("\n"));
        Ok(Deck {
            name: self.name("crossings"),
            text: render(RAMP_TEMPLATE, &values)?,
            expect: ["t_lower", "t_upper"].map(String::from).to_vec(),
        })
    }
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

pub struct Ramps {
    pub ramps: Vec<(String, Ramp)>,
    pub runs: usize,
    /// ngspice CPU of every run, as each run or its cache entry records it, in s.
    pub cpu_s: f64,
    /// Runs that the cache did not hold.
    pub fresh: usize,
}

fn run_all(plan: &Plan, decks: &[Deck], label: &str, tally: &mut Ramps) -> Result<Vec<Outcome>> {
    let outcomes = plan.runner.run_all(decks, label).into_iter().collect::<Result<Vec<_>>>()?;
    for outcome in &outcomes {
        tally.runs += 1;
        tally.cpu_s += outcome.cpu_s;
        tally.fresh += usize::from(!outcome.cached);
    }
    Ok(outcomes)
}

/// The [Ramp] of every driver, with `corners` in Column order.
pub fn ramps(plan: &Plan, corners: [&Corner; 3]) -> Result<Ramps> {
    let mut tally = Ramps { ramps: Vec::new(), runs: 0, cpu_s: 0.0, fresh: 0 };
    check_columns(corners.map(|corner| corner.name.as_str()))?;

    // Edges
    let mut runs = Vec::new();
    for cell in drivers() {
        let netlist =
            plan.netlists.get(cell.name).ok_or_else(|| anyhow!("no netlist is prepared for {}", cell.name))?;
        let arc = driving_arc(cell).ok_or_else(|| anyhow!("{} has no c2p to pad arc", cell.name))?;
        let slew = grid::read(plan.root, cell, arc)?.index_1[0];
        for (slot, corner) in corners.into_iter().enumerate() {
            let recipe = plan.recipe(corner)?;
            for edge in [Edge::Rise, Edge::Fall] {
                runs.push((slot, RampEdge { corner, cell, edge, slew }, netlist, recipe));
            }
        }
    }

    // Levels
    let decks =
        runs.iter().map(|(_, run, netlist, recipe)| run.levels_deck(netlist, *recipe)).collect::<Result<Vec<_>>>()?;
    let mut found = Vec::new();
    for ((_, run, ..), (outcome, deck)) in
        runs.iter().zip(run_all(plan, &decks, "ramp levels", &mut tally)?.iter().zip(&decks))
    {
        found.push(levels(run.edge, outcome).with_context(|| format!("in {}", deck.name))?);
    }

    // Crossings
    let decks = runs
        .iter()
        .zip(&found)
        .map(|((_, run, netlist, recipe), levels)| run.crossings_deck(netlist, *recipe, levels))
        .collect::<Result<Vec<_>>>()?;
    let mut slopes = BTreeMap::new();
    for (((slot, run, ..), levels), (outcome, deck)) in
        runs.iter().zip(&found).zip(run_all(plan, &decks, "ramp crossings", &mut tally)?.iter().zip(&decks))
    {
        let slope = slope(levels, outcome).with_context(|| format!("in {}", deck.name))?;
        slopes.insert((run.cell.name, *slot, run.edge), slope);
    }

    // Ramps by cell
    for cell in drivers() {
        let column = |edge: Edge| -> Result<[(f64, f64); 3]> {
            let pick = |slot: usize| {
                slopes
                    .get(&(cell.name, slot, edge))
                    .copied()
                    .ok_or_else(|| anyhow!("no {} ramp of {} at {}", edge.name(), cell.name, corners[slot].name))
            };
            Ok([pick(0)?, pick(1)?, pick(2)?])
        };
        tally.ramps.push((
            cell.name.to_string(),
            Ramp { rise: column(Edge::Rise)?, fall: column(Edge::Fall)?, r_load: R_LOAD },
        ));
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

    fn run(figures: &[(&str, f64)]) -> Outcome {
        Outcome::measured(figures)
    }

    /// A levels run from `before` to `after` whose last span moves by `moving`.
    fn levels_run(before: f64, after: f64, moving: f64) -> Outcome {
        run(&[("v_before", before), ("v_after", after), ("v_moving", moving)])
    }

    #[test]
    fn twenty_and_eighty_percent_of_both_edges() {
        // Rise from 0.1 V to 2.9 V: 20% is 0.1 + 0.2 × 2.8 = 0.66 V and 80% is 2.34 V.
        let rise = levels(Edge::Rise, &levels_run(0.1, 2.9, 0.0)).unwrap();
        assert_near(rise.at(LOWER_SHARE), 0.66);
        assert_near(rise.at(UPPER_SHARE), 2.34);
        let (dv, dt) = slope(&rise, &run(&[("t_lower", 1.0e-9), ("t_upper", 1.3e-9)])).unwrap();
        assert_near(dv, 1.68);
        assert_near(dt, 0.3e-9);

        // Fall from 3.2 V to 0.4 V: 20% of the way down is 2.64 V and 80% is 0.96 V.
        let fall = levels(Edge::Fall, &levels_run(3.2, 0.4, 0.0)).unwrap();
        assert_near(fall.at(LOWER_SHARE), 2.64);
        assert_near(fall.at(UPPER_SHARE), 0.96);
        let (dv, dt) = slope(&fall, &run(&[("t_lower", 2.0e-9), ("t_upper", 2.5e-9)])).unwrap();
        assert_near(dv, 1.68);
        assert_near(dt, 0.5e-9);

        // A levels run read as the other edge, or with its levels swapped, fails.
        assert!(levels(Edge::Fall, &levels_run(0.1, 2.9, 0.0)).is_err());
        assert!(levels(Edge::Rise, &levels_run(3.2, 0.4, 0.0)).is_err());
        assert!(levels(Edge::Rise, &levels_run(2.9, 0.1, 0.0)).is_err());
        assert!(levels(Edge::Rise, &levels_run(1.0, 1.0, 0.0)).is_err());

        // Crossings in the wrong order, or at one time, fail.
        assert!(slope(&rise, &run(&[("t_lower", 1.3e-9), ("t_upper", 1.0e-9)])).is_err());
        assert!(slope(&fall, &run(&[("t_lower", 2.0e-9), ("t_upper", 2.0e-9)])).is_err());
    }

    #[test]
    fn an_end_that_moves_past_a_thousandth_of_the_swing_fails() {
        // The swing is 2.8 V, so the end may move by 2.8 mV.
        assert!(levels(Edge::Rise, &levels_run(0.1, 2.9, 2.79e-3)).is_ok());
        assert!(levels(Edge::Rise, &levels_run(0.1, 2.9, 2.81e-3)).is_err());
        assert!(levels(Edge::Fall, &levels_run(3.2, 0.4, 2.79e-3)).is_ok());
        assert!(levels(Edge::Fall, &levels_run(3.2, 0.4, 2.81e-3)).is_err());
    }

    #[test]
    fn missing_or_garbled_measures_fail() {
        let missing = run(&[("v_before", 0.1), ("v_moving", 0.0)]);
        let error = levels(Edge::Rise, &missing).unwrap_err().to_string();
        assert!(error.contains("v_after"), "{error}");
        assert!(levels(Edge::Rise, &run(&[("v_before", 0.1), ("v_after", 2.9)])).is_err());
        assert!(levels(Edge::Rise, &levels_run(f64::NAN, 2.9, 0.0)).is_err());
        assert!(levels(Edge::Rise, &levels_run(0.1, 2.9, f64::NAN)).is_err());

        let rise = Levels { before: 0.1, after: 2.9 };
        let error = slope(&rise, &run(&[("t_lower", 1.0e-9)])).unwrap_err().to_string();
        assert!(error.contains("t_upper"), "{error}");
        assert!(slope(&rise, &run(&[("t_lower", f64::NAN), ("t_upper", 1.3e-9)])).is_err());
    }

    #[test]
    fn columns_take_their_own_corners() {
        let [typ, min, max] = Column::ALL.map(Column::corner);
        assert!(check_columns([typ, min, max]).is_ok());
        assert!(check_columns([typ, max, min]).is_err());
        assert!(check_columns([min, typ, max]).is_err());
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
    fn decks_load_the_rail_the_pad_leaves_and_cross_in_the_edges_sense() {
        let corner = corner();
        let recipe = Recipe { max_step: 5e-12, autostop: true };
        let cell = super::super::cells::characterised("sg13g2_IOPadTriOut16mA").unwrap();
        let rise = RampEdge { corner: &corner, cell, edge: Edge::Rise, slew: 0.02 };
        let fall = RampEdge { edge: Edge::Fall, ..rise };

        // 0.02 ns between the kit's 10% and 90% is a 25 ps ramp from 0.5 ns.
        let text = rise.levels_deck(&netlist(), recipe).unwrap().text;
        assert!(text.contains("Vstimulus c2p 0 PWL(0 0 5e-10 0 5.25e-10 1.2)"), "{text}");
        assert!(text.contains("Rload pad iovss 50\n"), "{text}");
        assert!(text.contains("Vtie_c2p_en c2p_en 0 1.2\n"), "{text}");
        assert!(text.contains("* ngspice's default options\n"), "{text}");
        assert!(text.contains(".meas tran v_after find v(pad) at=2.0525e-8\n"), "{text}");
        assert!(text.contains(".meas tran v_moving pp v(pad) from=1.5525"), "{text}");
        assert!(text.contains(".tran 1p 2.0625e-8 0 5e-12\n"), "{text}");
        let text = fall.levels_deck(&netlist(), recipe).unwrap().text;
        assert!(text.contains("Vstimulus c2p 0 PWL(0 1.2 5e-10 1.2 5.25e-10 0)"), "{text}");
        assert!(text.contains("Rload pad iovdd 50\n"), "{text}");
        assert!(text.contains("Vtie_c2p_en c2p_en 0 1.2\n"), "{text}");

        let text = rise.crossings_deck(&netlist(), recipe, &Levels { before: 0.0, after: 2.5 }).unwrap().text;
        assert!(text.contains(".option autostop\n"), "{text}");
        assert!(text.contains(".meas tran t_lower when v(pad)=0.5 rise=1\n"), "{text}");
        assert!(text.contains(".meas tran t_upper when v(pad)=2 rise=1\n"), "{text}");
        let text = fall.crossings_deck(&netlist(), recipe, &Levels { before: 3.25, after: 0.75 }).unwrap().text;
        assert!(text.contains(".meas tran t_lower when v(pad)=2.75 fall=1\n"), "{text}");
        assert!(text.contains(".meas tran t_upper when v(pad)=1.25 fall=1\n"), "{text}");

        let output = super::super::cells::characterised("sg13g2_IOPadOut4mA").unwrap();
        let text = RampEdge { cell: output, ..rise }.levels_deck(&netlist(), recipe).unwrap().text;
        assert!(!text.contains("c2p_en 0"), "{text}");
    }

    #[test]
    fn the_five_drivers_have_a_ramp() {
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
