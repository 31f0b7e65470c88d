use std::collections::BTreeMap;
use std::path::Path;

use wholepad::char::cells;
use wholepad::char::cells::Edge;
use wholepad::char::decks::{ArcPoint, PinCharge, Settings, arc_figures};
use wholepad::char::{grid, netlists};
use wholepad::kit::Kit;
use wholepad::kit::liberty::read_pins;
use wholepad::spice::runner::Runner;

// Both sides run with ngspice's default options and the 1 ps largest step that `.tran 1p`
// gives the decks written apart, so the comparison is between two ways of measuring, not
// between settings.
const SETTINGS: Settings = Settings { options: "", max_step: 1e-12, autostop: false };
const CORNER: &str = "typ_1p2V_3p3V_25C";

mod common;

use common::kit;

fn runner(kit: &Kit, name: &str) -> Runner {
    common::runner(kit, common::folder(name), 1)
}

fn by_hand(kit: &Kit, deck: &str, folder: &Path, repaired: &Path, expect: &[&str]) -> BTreeMap<String, f64> {
    common::by_hand(kit, "second", deck, folder, repaired, expect)
}

fn close(ours: f64, second: f64, tolerance_pct: f64) -> bool {
    (ours - second).abs() <= tolerance_pct / 100.0 * second.abs()
}

#[test]
fn out4ma_fall_delay_agrees_with_a_deck_written_apart() {
    let kit = kit();
    let corner = kit.corner(CORNER).unwrap();
    let cell = cells::characterised("sg13g2_IOPadOut4mA").unwrap();
    let runner = runner(&kit, "second-delay");
    let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
    let netlist = netlists::prepare(&repaired, &runner.build, cell.name, None).unwrap();

    let point = ArcPoint { corner, cell, arc: &cell.arcs[0], edge: Edge::Fall, slew: 0.02, load: 1.0, waveform: None };
    let settings = Settings { autostop: true, ..SETTINGS };
    let deck = point.deck("second", &netlist.ports, &netlist.path, &settings, 2e-7).unwrap();
    let ours = arc_figures(&runner.run(&deck).unwrap(), Edge::Fall, corner).unwrap();

    let second =
        by_hand(&kit, "out4ma_fall.sp", &runner.build.join("by-hand"), &repaired, &["fall_delay", "fall_transition"]);
    let (delay, transition) = (second["fall_delay"] * 1e9, second["fall_transition"] * 1e9);
    assert!(close(ours.delay, delay, 1.0), "ours {} ns, by hand {delay} ns", ours.delay);
    assert!(close(ours.transition, transition, 1.0), "ours {} ns, by hand {transition} ns", ours.transition);

    // The rise at the same point must differ by more than the tolerance, or a swapped
    // edge would pass unseen.
    let rise = ArcPoint { edge: Edge::Rise, ..point };
    let deck = rise.deck("second", &netlist.ports, &netlist.path, &settings, 2e-7).unwrap();
    let rising = arc_figures(&runner.run(&deck).unwrap(), Edge::Rise, corner).unwrap();
    assert!(!close(rising.delay, delay, 1.0), "rise {} ns against fall {delay} ns", rising.delay);
}

#[test]
fn c2p_capacitance_agrees_with_a_sense_resistor() {
    let kit = kit();
    let corner = kit.corner(CORNER).unwrap();
    let cell = cells::characterised("sg13g2_IOPadOut4mA").unwrap();
    let runner = runner(&kit, "second-charge");
    let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
    let netlist = netlists::prepare(&repaired, &runner.build, cell.name, None).unwrap();

    let mut ours = BTreeMap::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let charge = PinCharge { corner, cell, pin: "c2p", edge, slew: 0.02, load: 10.0 };
        let deck = charge.deck("second", &netlist.ports, &netlist.path, &SETTINGS).unwrap();
        ours.insert(edge, charge.capacitance(&runner.run(&deck).unwrap()).unwrap());
    }

    // Charge is the integral of the drop across 100 Ohm; swing is vdd.
    let second =
        by_hand(&kit, "out4ma_c2p_charge.sp", &runner.build.join("by-hand"), &repaired, &["rise_drop", "fall_drop"]);
    let rise = second["rise_drop"] / 100.0 / corner.vdd * 1e12;
    let fall = -second["fall_drop"] / 100.0 / corner.vdd * 1e12;
    assert!(close(ours[&Edge::Rise], rise, 3.0), "ours {} pF, sense resistor {rise} pF", ours[&Edge::Rise]);
    assert!(close(ours[&Edge::Fall], fall, 3.0), "ours {} pF, sense resistor {fall} pF", ours[&Edge::Fall]);

    // A value in fF under a pF unit, or one of the edges alone, is far outside this.
    assert!(ours[&Edge::Rise] > 0.01 && ours[&Edge::Rise] < 0.1, "{} pF", ours[&Edge::Rise]);
}

/// Our pad capacitance of sg13g2_IOPadIn at the charge point the build uses, rise and fall.
fn iopadin_pad(kit: &Kit, runner: &Runner, corner: &str, settings: &Settings) -> BTreeMap<Edge, f64> {
    let corner = kit.corner(corner).unwrap();
    let cell = cells::characterised("sg13g2_IOPadIn").unwrap();
    let (repaired, _) = netlists::write_repaired(kit, &runner.build).unwrap();
    let netlist = netlists::prepare(&repaired, &runner.build, cell.name, None).unwrap();
    let (slew, load) = grid::charge_point(Path::new(env!("CARGO_MANIFEST_DIR")), cell, "pad").unwrap();

    let mut outcomes = BTreeMap::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let charge = PinCharge { corner, cell, pin: "pad", edge, slew, load };
        let deck = charge.deck("second", &netlist.ports, &netlist.path, settings).unwrap();
        outcomes.insert(edge, (charge, runner.run(&deck).unwrap()));
    }

    // A swapped edge turns the charge's sign, which capacitance() refuses, so it cannot
    // hide behind rise and fall figures that lie closer together than any tolerance.
    let (fall, _) = &outcomes[&Edge::Fall];
    let (_, rising) = &outcomes[&Edge::Rise];
    assert!(fall.capacitance(rising).is_err(), "a rise outcome read as a fall gave a capacitance");

    outcomes.iter().map(|(edge, (charge, outcome))| (*edge, charge.capacitance(outcome).unwrap())).collect()
}

#[test]
fn iopadin_pad_capacitance_agrees_with_a_small_signal_sweep() {
    let kit = kit();
    let runner = runner(&kit, "second-pad");
    let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();

    // fast_1p65V_3p6V_m40C is where the difference with the kit was reported, and at
    // slow_1p08V_3p0V_125C the leakage correction takes out the most.
    for (corner, deck) in [
        ("fast_1p65V_3p6V_m40C", "iopadin_pad_small_signal_fast.sp"),
        ("slow_1p08V_3p0V_125C", "iopadin_pad_small_signal_slow.sp"),
    ] {
        let ours = iopadin_pad(&kit, &runner, corner, &SETTINGS);
        let second =
            by_hand(&kit, deck, &runner.build.join("by-hand"), &repaired, &["pad_capacitance", "lowest", "highest"]);
        let (mean, highest) = (second["pad_capacitance"] * 1e12, second["highest"] * 1e12);
        eprintln!(
            "{corner}: ours {} pF rise, {} pF fall; small signal mean {mean} pF, lowest {} pF, highest {highest} pF",
            ours[&Edge::Rise],
            ours[&Edge::Fall],
            second["lowest"] * 1e12
        );
        for edge in [Edge::Rise, Edge::Fall] {
            assert!(
                close(ours[&edge], mean, 2.0),
                "{corner} {}: ours {} pF, small signal {mean} pF",
                edge.name(),
                ours[&edge]
            );
        }

        // At every bias of the sweep the netlist holds less than 60% of the kit's figure.
        let path = kit.corner(corner).unwrap().liberty.clone();
        let kit_values = read_pins(&path, &["sg13g2_IOPadIn"]).unwrap();
        let theirs = kit_values.iter().find(|value| value.pin == "pad" && value.attribute == "capacitance").unwrap();
        assert!(highest < 0.6 * theirs.value, "{corner}: highest {highest} pF against the kit's {} pF", theirs.value);
    }
}

#[test]
fn iopadin_pad_capacitance_at_a_raised_gmin() {
    let kit = kit();
    let runner = runner(&kit, "second-gmin");
    let corner = "fast_1p65V_3p6V_m40C";
    let default = iopadin_pad(&kit, &runner, corner, &SETTINGS);
    let raised = iopadin_pad(&kit, &runner, corner, &Settings { options: "gmin=1e-10", ..SETTINGS });
    for edge in [Edge::Rise, Edge::Fall] {
        let shift = 100.0 * (raised[&edge] / default[&edge] - 1.0);
        eprintln!(
            "{corner} {}: {} pF by default, {} pF at gmin=1e-10, {shift:+.2}%",
            edge.name(),
            default[&edge],
            raised[&edge]
        );
        assert!(shift.abs() < 1.0, "{} moved by {shift}%", edge.name());
    }
}

#[test]
fn iopadin_rise_agrees_with_a_deck_written_apart() {
    let kit = kit();
    let corner = kit.corner(CORNER).unwrap();
    let cell = cells::characterised("sg13g2_IOPadIn").unwrap();
    let runner = runner(&kit, "second-iopadin");
    let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
    let netlist = netlists::prepare(&repaired, &runner.build, cell.name, None).unwrap();

    // A middle point of the grid, where the rise delay is well above zero.
    let point = ArcPoint { corner, cell, arc: &cell.arcs[0], edge: Edge::Rise, slew: 0.36, load: 0.12, waveform: None };
    let settings = Settings { autostop: true, ..SETTINGS };
    let deck = point.deck("second", &netlist.ports, &netlist.path, &settings, 2e-7).unwrap();
    let ours = arc_figures(&runner.run(&deck).unwrap(), Edge::Rise, corner).unwrap();

    let second =
        by_hand(&kit, "iopadin_rise.sp", &runner.build.join("by-hand"), &repaired, &["rise_delay", "rise_transition"]);
    let (delay, transition) = (second["rise_delay"] * 1e9, second["rise_transition"] * 1e9);
    assert!(close(ours.delay, delay, 1.0), "ours {} ns, by hand {delay} ns", ours.delay);
    assert!(close(ours.transition, transition, 1.0), "ours {} ns, by hand {transition} ns", ours.transition);

    // The fall at the same point differs by more than the tolerance in both figures.
    let fall = ArcPoint { edge: Edge::Fall, ..point };
    let deck = fall.deck("second", &netlist.ports, &netlist.path, &settings, 2e-7).unwrap();
    let falling = arc_figures(&runner.run(&deck).unwrap(), Edge::Fall, corner).unwrap();
    assert!(!close(falling.delay, delay, 1.0), "fall {} ns against rise {delay} ns", falling.delay);
    assert!(!close(falling.transition, transition, 1.0), "fall {} ns against rise {transition} ns", falling.transition);
}
