use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use wholepad::char::cells::Edge;
use wholepad::char::cells::{self, ArcSpec, CellSpec, TimingType};
use wholepad::char::decks::{ArcFigures, ArcPoint, DisablePoint, PinCharge, Settings, arc_figures, stop_time};
use wholepad::char::grid;
use wholepad::char::netlists::{self, Netlist};
use wholepad::kit::{Corner, Kit};
use wholepad::spice::runner::{Deck, Runner};

mod common;

use common::{close, edited};

const CORNER: &str = "typ_1p2V_3p3V_25C";
const TRI_OUT: &str = "sg13g2_IOPadTriOut16mA";

// Both sides run with ngspice's default options and the 1 ps largest step that `.tran 1p`
// gives the decks written apart, as in tests/second_simulation.rs.
const SETTINGS: Settings = Settings { options: "", max_step: 1e-12, autostop: false };

/// One point of the kit's c2p_en to pad grid, in ns and pF. A disable point takes the
/// transition alone.
const SLEW: f64 = 0.17;
const LOAD: f64 = 3.0;

/// Stop time of a deck that ends at autostop on its last crossing, in seconds. The
/// crossings of these points lie within 3 ns of the start.
const FIRST_STOP: f64 = 60e-9;

struct Bench {
    kit: Kit,
    runner: Runner,
    repaired: PathBuf,
    netlist: Netlist,
}

impl Bench {
    fn new(name: &str, cell: &str) -> Bench {
        let kit = common::kit();
        let runner = common::runner(&kit, common::folder(name), 1);
        let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
        let netlist = netlists::prepare(&repaired, &runner.build, cell, None).unwrap();
        Bench { kit, runner, repaired, netlist }
    }

    fn corner(&self) -> &Corner {
        self.kit.corner(CORNER).unwrap()
    }

    fn by_hand(&self, deck: &str, expect: &[&str]) -> BTreeMap<String, f64> {
        let folder = self.runner.build.join("by-hand");
        common::by_hand(&self.kit, "three_state", deck, &folder, &self.repaired, expect)
    }
}

fn cell(name: &str) -> &'static CellSpec {
    cells::characterised(name).unwrap()
}

fn arc(cell_name: &str, timing_type: TimingType) -> &'static ArcSpec {
    cell(cell_name).arcs.iter().find(|arc| arc.timing_type == timing_type).unwrap()
}

/// A run that must end in an error for the delay's measure, which it could not take.
fn assert_refused(runner: &Runner, deck: &Deck) {
    match runner.run(deck) {
        Ok(outcome) => panic!("{} gave figures {:?}", deck.name, outcome.figures),
        Err(error) => {
            let error = format!("{error:#}");
            eprintln!("{} is refused: {error}", deck.name);
            assert!(
                error.contains("missing measures") && error.contains("\"t_output\""),
                "{} failed for another reason: {error}",
                deck.name
            );
        }
    }
}

#[test]
fn tolerance_and_edits() {
    // Just inside and just past 1% of the second figure, with ours above and below it.
    assert!(close(1.0099, 1.0, 1.0) && close(0.9901, 1.0, 1.0));
    assert!(!close(1.0101, 1.0, 1.0) && !close(0.9899, 1.0, 1.0));
    assert!(!close(f64::NAN, 1.0, 1.0) && !close(1.0, f64::NAN, 1.0));

    let deck = Deck { name: "deck".to_string(), text: "Va a 0 0\nVb b 0 0\n".to_string(), expect: Vec::new() };
    assert_eq!(edited(&deck, "moved", "Vb b 0 0\n", "Vb b 0 1.2\n").text, "Va a 0 0\nVb b 0 1.2\n");
    for line in ["Vc c 0 0\n", " 0 0\n"] {
        let result = std::panic::catch_unwind(|| edited(&deck, "moved", line, "Vc c 0 1.2\n"));
        assert!(result.is_err(), "{line:?} was edited");
    }
}

#[test]
fn enable_from_the_driven_rail_fails() {
    let bench = Bench::new("three-state-enable", TRI_OUT);
    let corner = bench.corner();
    let (ports, path) = (&bench.netlist.ports, &bench.netlist.path);
    let settings = Settings { autostop: true, ..SETTINGS };
    let iovdd = format!("{}", corner.iovdd);
    let (spec, enable) = (cell(TRI_OUT), arc(TRI_OUT, TimingType::ThreeStateEnable));
    for edge in [Edge::Rise, Edge::Fall] {
        let point = ArcPoint { corner, cell: spec, arc: enable, edge, slew: SLEW, load: LOAD, waveform: None };
        let deck = point.deck("enable", ports, path, &settings, FIRST_STOP).unwrap();
        let right = arc_figures(&bench.runner.run(&deck).unwrap(), edge, corner).unwrap();

        // We edit the rendered deck's `.ic` alone, so that the pad starts at the rail it is
        // driven to, and stop the deck where the build would stop it.
        let deck = point.deck("enable", ports, path, &settings, stop_time(right.last_crossing, point.ramp())).unwrap();
        let (start, driven) = match edge {
            Edge::Rise => ("0", iovdd.as_str()),
            Edge::Fall => (iovdd.as_str(), "0"),
        };
        let wrong = edited(&deck, "driven-rail", &format!(".ic v(pad)={start}\n"), &format!(".ic v(pad)={driven}\n"));
        assert_refused(&bench.runner, &wrong);
    }
}

#[test]
fn disable_driven_to_the_fixture_rail_fails() {
    let bench = Bench::new("three-state-driven", TRI_OUT);
    let corner = bench.corner();
    let (ports, path) = (&bench.netlist.ports, &bench.netlist.path);
    let settings = Settings { autostop: true, ..SETTINGS };
    let vdd = format!("{}", corner.vdd);
    let (spec, disable) = (cell(TRI_OUT), arc(TRI_OUT, TimingType::ThreeStateDisable));
    for edge in [Edge::Rise, Edge::Fall] {
        let point = DisablePoint { corner, cell: spec, arc: disable, edge, slew: SLEW };
        let driven_deck = point.driven_deck("disable", ports, path, &SETTINGS).unwrap();
        let driven = bench.runner.run(&driven_deck).unwrap().figures["v_driven"];
        let deck = point.deck("disable", ports, path, &settings, FIRST_STOP, driven).unwrap();
        let right = arc_figures(&bench.runner.run(&deck).unwrap(), edge, corner).unwrap();
        let stop = stop_time(right.last_crossing, point.ramp());

        // We edit the rendered decks' c2p tie alone, so that the pad is driven to the rail
        // its fixture pulls toward.
        let (tie, wrong_tie) = match edge {
            Edge::Rise => ("Vtie_c2p c2p 0 0\n".to_string(), format!("Vtie_c2p c2p 0 {vdd}\n")),
            Edge::Fall => (format!("Vtie_c2p c2p 0 {vdd}\n"), "Vtie_c2p c2p 0 0\n".to_string()),
        };
        let wrong_driven = edited(&driven_deck, "fixture-rail", &tie, &wrong_tie);
        let sitting = bench.runner.run(&wrong_driven).unwrap().figures["v_driven"];
        let at_fixture_rail = match edge {
            Edge::Rise => sitting > 0.9 * corner.iovdd,
            Edge::Fall => sitting < 0.1 * corner.iovdd,
        };
        assert!(at_fixture_rail, "{}: the pad sits at {sitting} V with c2p moved", edge.name());

        // The build takes the driven level from a deck with the same ties. We also try the
        // right level, so that neither threshold lets the wrong tie through.
        for (label, level) in [("own-level", sitting), ("right-level", driven)] {
            let deck = point.deck("disable", ports, path, &settings, stop, level).unwrap();
            assert_refused(&bench.runner, &edited(&deck, &format!("fixture-rail.{label}"), &tie, &wrong_tie));
        }
    }
}

#[test]
fn disable_point_of_tri_out_agrees_with_a_deck_written_apart() {
    disable_point_agrees(TRI_OUT, "three-state-disable-tri-out", "triout16ma_disable.sp");
}

/// Our disable point of `cell_name` on both edges against the deck `apart` from
/// tests/cases/three_state.
fn disable_point_agrees(cell_name: &str, folder: &str, apart: &str) {
    let bench = Bench::new(folder, cell_name);
    let corner = bench.corner();
    let (ports, path) = (&bench.netlist.ports, &bench.netlist.path);
    let settings = Settings { autostop: true, ..SETTINGS };
    let (spec, disable) = (cell(cell_name), arc(cell_name, TimingType::ThreeStateDisable));

    let mut ours: BTreeMap<Edge, (f64, ArcFigures)> = BTreeMap::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let point = DisablePoint { corner, cell: spec, arc: disable, edge, slew: SLEW };
        let deck = point.driven_deck("disable", ports, path, &SETTINGS).unwrap();
        let driven = bench.runner.run(&deck).unwrap().figures["v_driven"];
        let deck = point.deck("disable", ports, path, &settings, FIRST_STOP, driven).unwrap();
        ours.insert(edge, (driven, arc_figures(&bench.runner.run(&deck).unwrap(), edge, corner).unwrap()));
    }

    let names = ["low", "high", "rise_delay", "fall_delay", "rise_transition", "fall_transition"];
    let doubled = ["rise_delay_double_move", "fall_delay_double_move"];
    let wider = ["rise_delay_double_fixture", "fall_delay_double_fixture"];
    let expect: Vec<&str> = names.iter().chain(&doubled).chain(&wider).copied().collect();
    let second = bench.by_hand(apart, &expect);
    let by_hand = |name: &str| second[name] * 1e9;

    // Rise holds 0 to Z, from the pad driven low, and fall holds 1 to Z.
    for (edge, level) in [(Edge::Rise, "low"), (Edge::Fall, "high")] {
        let (driven, figures) = ours[&edge];
        let edge = edge.name();
        let (delay, transition) = (by_hand(&format!("{edge}_delay")), by_hand(&format!("{edge}_transition")));
        let (double_move, double_fixture) =
            (by_hand(&format!("{edge}_delay_double_move")), by_hand(&format!("{edge}_delay_double_fixture")));
        eprintln!(
            "{cell_name} {edge}: ours driven {driven} V, delay {} ns, transition {} ns; by hand driven {} V, \
             delay {delay} ns, transition {transition} ns, delay {double_move} ns to twice the move, \
             {double_fixture} ns against twice the fixture",
            figures.delay, figures.transition, second[level]
        );
        assert!(close(driven, second[level], 1.0), "{edge}: ours driven {driven} V, by hand {} V", second[level]);
        assert!(close(figures.delay, delay, 1.0), "{edge}: ours {} ns, by hand {delay} ns", figures.delay);
        assert!(
            close(figures.transition, transition, 1.0),
            "{edge}: ours {} ns, by hand {transition} ns",
            figures.transition
        );

        // Twice the move or twice the fixture must fall outside the tolerance.
        assert!(!close(figures.delay, double_move, 1.0), "{edge}: ours {} ns, {double_move} ns", figures.delay);
        assert!(!close(figures.delay, double_fixture, 1.0), "{edge}: ours {} ns, {double_fixture} ns", figures.delay);
    }

    // A swapped 0 to Z and 1 to Z must fall outside the tolerance.
    let (rise, fall) = (ours[&Edge::Rise].1.delay, ours[&Edge::Fall].1.delay);
    assert!(!close(rise, by_hand("fall_delay"), 1.0), "ours rise {rise} ns against fall by hand");
    assert!(!close(fall, by_hand("rise_delay"), 1.0), "ours fall {fall} ns against rise by hand");
}

#[test]
fn pad_capacitance_with_the_driver_off_agrees_with_a_small_signal_sweep() {
    let bench = Bench::new("three-state-pad", TRI_OUT);
    let corner = bench.corner();
    let (ports, path) = (&bench.netlist.ports, &bench.netlist.path);
    let (slew, load) = grid::charge_point(Path::new(env!("CARGO_MANIFEST_DIR")), cell(TRI_OUT), "pad").unwrap();

    let second = bench.by_hand("triout16ma_pad_small_signal.sp", &["pad_capacitance"]);
    let mean = second["pad_capacitance"] * 1e12;
    for edge in [Edge::Rise, Edge::Fall] {
        let charge = PinCharge { corner, cell: cell(TRI_OUT), pin: "pad", edge, slew, load };
        let deck = charge.deck("charge", ports, path, &SETTINGS).unwrap();
        let ours = charge.capacitance(&bench.runner.run(&deck).unwrap()).unwrap();
        eprintln!("{}: ours {ours} pF, small signal {mean} pF", edge.name());
        assert!(close(ours, mean, 2.0), "{}: ours {ours} pF, small signal {mean} pF", edge.name());

        // We edit the rendered deck's c2p_en tie alone, so that the driver holds the pad
        // low while it is ramped. Its current then outweighs the pad's charge. On the rising
        // ramp the figure falls outside the tolerance, and on the falling ramp the charge
        // left after the static correction has the wrong sign, which the measurement
        // refuses. The deck must run, and any other outcome fails.
        let on =
            edited(&deck, "driver-on", "Vtie_c2p_en c2p_en 0 0\n", &format!("Vtie_c2p_en c2p_en 0 {}\n", corner.vdd));
        let outcome = bench
            .runner
            .run(&on)
            .unwrap_or_else(|error| panic!("{} with the driver on did not run: {error:#}", edge.name()));
        match (edge, charge.capacitance(&outcome)) {
            (Edge::Rise, Ok(driven)) => {
                eprintln!("rise with the driver on: {driven} pF");
                assert!(!close(driven, mean, 2.0), "rise: {driven} pF with the driver on");
            }
            (Edge::Fall, Err(error)) => {
                let error = format!("{error:#}");
                eprintln!("fall with the driver on is refused: {error}");
                assert!(error.contains("took a charge of the wrong sign"), "fall with the driver on: {error}");
            }
            (edge, result) => panic!("{} with the driver on gave {result:?}", edge.name()),
        }
    }
}

/// Stands in for signoff's logic check of the three-state pads, whose pull cannot move
/// their 0.15 to 0.25 pF within a vector: released, a pad must draw less than a 26 kOhm
/// pull needs to hold it within 10% of a rail, and driven, it must stay within 10% of
/// the rail c2p selects against that pull.
#[test]
fn pads_are_released_with_c2p_en_low_and_driven_with_it_high() {
    let bench = Bench::new("three-state-release", TRI_OUT);
    let iovdd = bench.corner().iovdd;
    let names = [
        "tri_released",
        "inout_released",
        "tri_driven_low",
        "inout_driven_low",
        "tri_driven_high",
        "inout_driven_high",
    ];
    let figures = bench.by_hand("pad_release.sp", &names);
    let most = 0.1 * iovdd / 26e3;
    for cell in ["tri", "inout"] {
        let released = figures[&format!("{cell}_released")];
        assert!(released < most, "{cell}: {released} A released, at most {most} A");
        let low = figures[&format!("{cell}_driven_low")];
        assert!(low < 0.1 * iovdd, "{cell}: {low} V driven low");
        let high = figures[&format!("{cell}_driven_high")];
        assert!(high > 0.9 * iovdd, "{cell}: {high} V driven high");
    }
}
