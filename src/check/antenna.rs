use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::char::cells::Edge;
use crate::char::cells::{self, CellSpec};
use crate::char::decks::{ArcFigures, ArcPoint, POINT_ALLOWANCE, Settings, arc_figures, include_path};
use crate::char::grid;
use crate::char::netlists::{self, Netlist};
use crate::kit::repair::Repair;
use crate::kit::{Corner, Kit};
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Runner};

const DC_TEMPLATE: &str = include_str!("../../templates/antenna_dc.sp");

/// l and w of the element the sweeps compare, one of the two in sg13g2_DCNDiode on every pad.
pub const ELEMENT: (&str, &str) = ("1.26um", "27.78um");

/// The sweep starts at this forward bias and steps by SWEEP_STEP, both in volts.
pub const FORWARD: f64 = 0.6;
pub const SWEEP_STEP: f64 = 0.1;

/// Beside the removed step, the two cards may differ by this share of the kit's current.
pub const DC_PCT: f64 = 1.0;

/// Where the kit's card finishes a transient, the repaired card must give the same delay
/// and transition within this share.
pub const TRANSIENT_PCT: f64 = 0.1;

/// The cell and corner at which the kit's card finishes a transient, and the options
/// under which it does.
pub const TRANSIENT_CELL: &str = "sg13g2_IOPadIn";
pub const TRANSIENT_CORNER: &str = "fast_1p65V_3p6V_m40C";
pub const KIT_FINISHES: Settings = Settings { options: "method=gear trtol=0.05", max_step: 50e-12, autostop: true };

/// One bias of a sweep: cathode above anode, so negative is forward.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DcPoint {
    pub bias: f64,
    pub kit: f64,
    pub repaired: f64,
}

#[derive(Clone, Debug)]
pub struct DcSweep {
    pub corner: String,
    pub temperature: f64,
    /// The current a repaired element no longer steps by, in A.
    pub step: f64,
    pub points: Vec<DcPoint>,
}

impl DcSweep {
    /// The difference as a share of what is allowed, where 1 lies on the bound.
    pub fn share(&self, point: &DcPoint) -> f64 {
        (point.repaired - point.kit).abs() / (self.step + DC_PCT / 100.0 * point.kit.abs())
    }

    pub fn worst(&self) -> Result<(DcPoint, f64)> {
        let worst = self
            .points
            .iter()
            .map(|point| (*point, self.share(point)))
            .max_by(|a, b| a.1.total_cmp(&b.1))
            .context("the sweep has no point")?;
        if !worst.1.is_finite() {
            bail!("{}: the sweep gives no finite difference at {} V", self.corner, worst.0.bias);
        }
        Ok(worst)
    }

    pub fn gate(&self) -> Result<()> {
        let (point, share) = self.worst()?;
        if share > 1.0 {
            bail!(
                "{}: at {} V the kit's element carries {:e} A and the repaired one {:e} A, more apart than the \
                 removed step of {:e} A and {DC_PCT}%",
                self.corner,
                point.bias,
                point.kit,
                point.repaired,
                self.step
            );
        }
        Ok(())
    }
}

/// Twice the highest vddio, the reach of the IBIS clamp sweeps.
pub fn reverse_bias(kit: &Kit) -> f64 {
    2.0 * kit.corners.iter().map(|corner| corner.iovdd).fold(f64::MIN, f64::max)
}

pub fn biases(reverse: f64) -> Vec<f64> {
    let count = ((reverse + FORWARD) / SWEEP_STEP).round() as usize;
    (0..=count).map(|index| ((-FORWARD + index as f64 * SWEEP_STEP) * 1e6).round() / 1e6).collect()
}

/// The repaired element comes from the whole repaired netlist.
pub fn dc_deck(corner: &Corner, netlist: &Path, reverse: f64) -> Result<Deck> {
    let name = format!("antenna/{}/dc", corner.name);
    let biases = biases(reverse);
    let mut measures = Vec::new();
    let mut expect = Vec::new();
    for (index, bias) in biases.iter().enumerate() {
        for side in ["kit", "repaired"] {
            measures.push(format!(".meas dc {side}_{index} find i(V{side}) at={bias}"));
            expect.push(format!("{side}_{index}"));
        }
    }
    let mut values = BTreeMap::new();
    values.insert("title", format!("one kit and one repaired dantenna element at {}", corner.name));
    values.insert("limit", (biases.len() + POINT_ALLOWANCE).to_string());
    values.insert("dio", corner.sections.dio.clone());
    values.insert("netlist", include_path(&name, netlist));
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("l", ELEMENT.0.to_string());
    values.insert("w", ELEMENT.1.to_string());
    values.insert("from", format!("{}", -FORWARD));
    // ngspice finds no value at the sweep's very last point, so the sweep goes one step on.
    values.insert("to", format!("{}", biases.last().unwrap() + SWEEP_STEP));
    values.insert("step", format!("{SWEEP_STEP}"));
    values.insert("measures", measures.join("\n"));
    Ok(Deck { name, text: render(DC_TEMPLATE, &values)?, expect })
}

pub fn dc(runner: &Runner, corners: &[&Corner], repair: &Repair, netlist: &Path, reverse: f64) -> Result<Vec<DcSweep>> {
    let decks = corners.iter().map(|corner| dc_deck(corner, netlist, reverse)).collect::<Result<Vec<_>>>()?;
    let biases = biases(reverse);
    let mut sweeps = Vec::new();
    for (corner, outcome) in corners.iter().zip(runner.run_all(&decks, "antenna dc")) {
        let figures = outcome?.figures;
        let points = biases
            .iter()
            .enumerate()
            .map(|(index, &bias)| DcPoint {
                bias,
                kit: figures[&format!("kit_{index}")],
                repaired: figures[&format!("repaired_{index}")],
            })
            .collect();
        sweeps.push(DcSweep {
            corner: corner.name.clone(),
            temperature: corner.temperature,
            step: repair.step(corner.temperature),
            points,
        });
    }
    Ok(sweeps)
}

#[derive(Clone, Debug)]
pub struct TransientPair {
    pub label: String,
    pub kit: ArcFigures,
    pub repaired: ArcFigures,
}

pub fn shift_pct(kit: f64, repaired: f64) -> f64 {
    (repaired - kit).abs() / kit.abs() * 100.0
}

impl TransientPair {
    pub fn shift_pct(&self) -> f64 {
        let delay = shift_pct(self.kit.delay, self.repaired.delay);
        let transition = shift_pct(self.kit.transition, self.repaired.transition);

        // f64::max would pass over a NaN, which must fail.
        if delay.is_nan() || transition.is_nan() { f64::NAN } else { delay.max(transition) }
    }
}

pub fn transient_gate(pairs: &[TransientPair]) -> Result<&TransientPair> {
    let worst = pairs.iter().max_by(|a, b| a.shift_pct().total_cmp(&b.shift_pct())).context("no transient pair")?;
    if !(worst.shift_pct() <= TRANSIENT_PCT) {
        bail!(
            "{}: the repaired card moves delay or transition by {:.4}%, past {TRANSIENT_PCT}%",
            worst.label,
            worst.shift_pct()
        );
    }
    Ok(worst)
}

pub fn transient(
    runner: &Runner,
    corner: &Corner,
    cell: &'static CellSpec,
    points: &[(f64, f64)],
    kit_card: &Netlist,
    repaired_card: &Netlist,
) -> Result<Vec<TransientPair>> {
    let mut decks = Vec::new();
    let mut labels = Vec::new();
    for &(slew, load) in points {
        for edge in [Edge::Rise, Edge::Fall] {
            let point = ArcPoint { corner, cell, arc: &cell.arcs[0], edge, slew, load, waveform: None };
            for (prefix, netlist) in [("antenna/kit", kit_card), ("antenna/repaired", repaired_card)] {
                decks.push(point.deck(prefix, &netlist.ports, &netlist.path, &KIT_FINISHES, 1e-6)?);
            }
            labels.push((format!("{} {} {} ns {} pF", cell.name, edge.name(), slew, load), edge));
        }
    }
    let outcomes = runner.run_all(&decks, "antenna tran");
    let mut pairs = Vec::new();
    let mut outcomes = outcomes.into_iter();
    for (label, edge) in labels {
        let kit = outcomes.next().context("a transient run is missing")??;
        let repaired = outcomes.next().context("a transient run is missing")??;
        pairs.push(TransientPair {
            label,
            kit: arc_figures(&kit, edge, corner)?,
            repaired: arc_figures(&repaired, edge, corner)?,
        });
    }
    Ok(pairs)
}

pub fn run(kit: &Kit, runner: &Runner, root: &Path, report_path: &Path) -> Result<()> {
    let build = runner.build.as_path();
    let (repaired, repair) = netlists::write_repaired(kit, build)?;
    let corners: Vec<&Corner> = kit.corners.iter().collect();
    let sweeps = dc(runner, &corners, &repair, &repaired, reverse_bias(kit))?;

    let cell = cells::characterised(TRANSIENT_CELL)
        .with_context(|| format!("{TRANSIENT_CELL} is not a characterised cell"))?;
    let kit_card = netlists::prepare(&kit.io_netlist, build, cell.name, Some("kit"))?;
    let repaired_card = netlists::prepare(&repaired, build, cell.name, None)?;
    let grid = grid::read(root, cell, &cell.arcs[0])?;
    let points = [grid.fastest(), grid.slowest()];
    let pairs = transient(runner, kit.corner(TRANSIENT_CORNER)?, cell, &points, &kit_card, &repaired_card)?;
    report(kit, &repair, &sweeps, &pairs, report_path)
}

/// The report is written before a missed gate fails the check.
pub fn report(kit: &Kit, repair: &Repair, sweeps: &[DcSweep], pairs: &[TransientPair], path: &Path) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Antenna diode repair\n")?;
    writeln!(
        text,
        "This report is generated by `cargo run --release -- check` (src/check/antenna.rs). Do not edit it by hand. \
         `cargo test --release --test antenna` runs the same sweeps and transient pairs with their gates.\n"
    )?;

    writeln!(text, "## Knees\n")?;
    writeln!(
        text,
        "For each diode card that the io netlist reaches, the breakdown knee that ngspice 45 computes where it \
         stands furthest above -3 n Vt, over the elements that use the card and the kit's corner temperatures. A \
         card whose knee lies above -3 n Vt is repaired. {} has no breakdown.\n",
        repair.cards_without_breakdown.join(", ")
    )?;
    writeln!(
        text,
        "| card | knee (V) | -3 n Vt (V) | temperature (C) | element area | repaired |\n|---|---|---|---|---|---|"
    )?;
    for knee in &repair.knees {
        writeln!(
            text,
            "| {} | {:.2} | {:.4} | {} | {:.4} | {} |",
            knee.card,
            knee.knee,
            knee.threshold,
            knee.temperature,
            knee.area,
            if knee.repaired { "yes" } else { "no" }
        )?;
    }

    writeln!(text, "\n## DC\n")?;
    writeln!(
        text,
        "One kit element and one repaired element (l={} w={}) are swept from {FORWARD} V forward to {} V in reverse \
         in steps of {SWEEP_STEP} V, with gmin lowered to 1e-18 S in both. The bound at each bias is the removed \
         step plus {DC_PCT}% of the kit's current, and a share of 100% lies on it.\n",
        ELEMENT.0,
        ELEMENT.1,
        sweeps.first().and_then(|sweep| sweep.points.last()).map(|point| point.bias).unwrap_or(f64::NAN)
    )?;
    writeln!(
        text,
        "| corner | temperature (C) | removed step (A) | worst share of the bound | at bias (V) | kit (A) | repaired (A) |\n|---|---|---|---|---|---|---|"
    )?;
    let mut failures = Vec::new();
    for sweep in sweeps {
        let (point, share) = sweep.worst()?;
        writeln!(
            text,
            "| {} | {} | {:.3e} | {:.1}% | {} | {:.4e} | {:.4e} |",
            sweep.corner,
            sweep.temperature,
            sweep.step,
            share * 100.0,
            point.bias,
            point.kit,
            point.repaired
        )?;
        if let Err(error) = sweep.gate() {
            failures.push(format!("{error:#}"));
        }
    }

    writeln!(text, "\n## Transient\n")?;
    writeln!(
        text,
        "The same arc decks run on a copy of the cell cut from the kit's own netlist and on one cut from the \
         repaired netlist, with `{}` and a largest step of {} ps, under which the kit's card finishes. The bound \
         is {TRANSIENT_PCT}% on delay and on transition.\n",
        KIT_FINISHES.options,
        KIT_FINISHES.max_step * 1e12
    )?;
    writeln!(
        text,
        "| point | kit delay (ns) | repaired delay (ns) | kit transition (ns) | repaired transition (ns) | larger shift |\n|---|---|---|---|---|---|"
    )?;
    for pair in pairs {
        writeln!(
            text,
            "| {} | {:.5} | {:.5} | {:.5} | {:.5} | {:.4}% |",
            pair.label,
            pair.kit.delay,
            pair.repaired.delay,
            pair.kit.transition,
            pair.repaired.transition,
            pair.shift_pct()
        )?;
    }
    if let Err(error) = transient_gate(pairs) {
        failures.push(format!("{error:#}"));
    }
    writeln!(text, "\nThe kit's io netlist is {}.", kit.io_netlist.display())?;
    super::write_report(path, &text, "the repaired card misses the kit's", &failures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(points: &[(f64, f64, f64)]) -> DcSweep {
        DcSweep {
            corner: "typ".to_string(),
            temperature: 25.0,
            step: 1e-11,
            points: points.iter().map(|&(bias, kit, repaired)| DcPoint { bias, kit, repaired }).collect(),
        }
    }

    #[test]
    fn the_bound_is_the_step_and_one_per_cent() {
        // 1e-11 + 1% of 1e-9 = 2e-11 allowed
        assert!(sweep(&[(1.0, 1e-9, 1e-9 - 2e-11)]).gate().is_ok());
        assert!(sweep(&[(1.0, 1e-9, 1e-9 - 2.0001e-11)]).gate().is_err());
        assert!(sweep(&[(1.0, 1e-9, 1e-9 + 2.0001e-11)]).gate().is_err());
        assert!(sweep(&[(1.0, f64::NAN, 1e-9)]).gate().is_err());
        assert!(sweep(&[]).gate().is_err());
    }

    #[test]
    fn the_worst_bias_is_found_in_either_order() {
        let near = (1.0, 1e-9, 1e-9 + 1e-11);
        let far = (2.0, 1e-9, 1e-9 + 1.5e-11);
        assert_eq!(sweep(&[near, far]).worst().unwrap().0.bias, 2.0);
        assert_eq!(sweep(&[far, near]).worst().unwrap().0.bias, 2.0);
    }

    #[test]
    fn the_sweep_reaches_both_ends() {
        let list = biases(7.2);
        assert_eq!(list.first(), Some(&-0.6));
        assert_eq!(list.last(), Some(&7.2));
        assert_eq!(list.len(), 79);
        assert!(list.contains(&0.0));
    }

    fn pair(label: &str, delay: (f64, f64), transition: (f64, f64)) -> TransientPair {
        let figures = |delay, transition| ArcFigures { delay, transition, last_crossing: 0.0 };
        TransientPair {
            label: label.to_string(),
            kit: figures(delay.0, transition.0),
            repaired: figures(delay.1, transition.1),
        }
    }

    #[test]
    fn transients_within_a_tenth_of_a_per_cent() {
        assert!(transient_gate(&[pair("a", (1.0, 1.001), (0.5, 0.5))]).is_ok());
        assert!(transient_gate(&[pair("a", (1.0, 1.0010001), (0.5, 0.5))]).is_err());
        assert!(transient_gate(&[pair("a", (1.0, 1.0), (0.5, 0.5005001))]).is_err());
        assert!(transient_gate(&[pair("a", (1.0, f64::NAN), (0.5, 0.5))]).is_err());
        assert!(transient_gate(&[]).is_err());
        let small = pair("small", (1.0, 1.0002), (0.5, 0.5));
        let large = pair("large", (1.0, 1.0), (0.5, 0.5004));
        assert_eq!(transient_gate(&[small.clone(), large.clone()]).unwrap().label, "large");
        assert_eq!(transient_gate(&[large, small]).unwrap().label, "large");
    }
}
