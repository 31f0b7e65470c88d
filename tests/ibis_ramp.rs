use std::path::Path;

use wholepad::char::cells::{self, Edge};
use wholepad::char::grid;
use wholepad::char::netlists;
use wholepad::char::ramp::{self, Levels, RampEdge};
use wholepad::char::recipe;
use wholepad::kit::Kit;
use wholepad::spice::runner::Runner;

const CORNER: &str = "typ_1p2V_3p3V_25C";

mod common;

/// The levels, dV and dt of one edge as the build runs it, with the corner's adopted recipe.
fn our_ramp(kit: &Kit, runner: &Runner, edge: Edge) -> (Levels, (f64, f64)) {
    let corner = kit.corner(CORNER).unwrap();
    let cell = cells::characterised("sg13g2_IOPadOut4mA").unwrap();
    let (repaired, _) = netlists::write_repaired(kit, &runner.build).unwrap();
    let netlist = netlists::prepare(&repaired, &runner.build, cell.name, None).unwrap();
    let recipe = recipe::adopted(CORNER).unwrap();
    let slew = grid::read(Path::new(env!("CARGO_MANIFEST_DIR")), cell, &cell.arcs[0]).unwrap().index_1[0];

    let run = RampEdge { corner, cell, edge, slew };
    let levels = ramp::levels(edge, &runner.run(&run.levels_deck(&netlist, recipe).unwrap()).unwrap()).unwrap();
    let deck = run.crossings_deck(&netlist, recipe, &levels).unwrap();
    (levels, ramp::slope(&levels, &runner.run(&deck).unwrap()).unwrap())
}

#[test]
fn out4ma_rise_ramp_agrees_with_a_deck_written_apart() {
    let kit = common::kit();
    let runner = common::runner(&kit, common::folder("ibis-ramp"), 1);
    let (levels, (dv, dt)) = our_ramp(&kit, &runner, Edge::Rise);

    let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
    let expect = ["v_dc", "v_end", "v_earlier", "ramp_dv", "ramp_dt"];
    let second = common::by_hand(&kit, "ibis", "ramp_out4ma.sp", &runner.build.join("by-hand"), &repaired, &expect);
    let swing = second["v_end"] - second["v_dc"];
    assert!((second["v_end"] - second["v_earlier"]).abs() <= 1e-3 * swing, "the deck written apart ends unsettled");

    let (ours, theirs) = (dv / dt, second["ramp_dv"] / second["ramp_dt"]);
    println!("ours {dv} V in {dt:e} s, by hand {} V in {:e} s", second["ramp_dv"], second["ramp_dt"]);
    assert!((ours - theirs).abs() <= 0.01 * theirs, "dV/dt {ours:e} V/s against {theirs:e} V/s by hand");
    let near = |levels: &Levels| {
        (levels.before - second["v_dc"]).abs() <= 0.01 * swing && (levels.after - second["v_end"]).abs() <= 0.01 * swing
    };
    assert!(near(&levels), "levels {levels:?} against {} V and {} V by hand", second["v_dc"], second["v_end"]);

    // This driver's fall has nearly the slope of its rise, so a swapped edge shows in
    // the levels alone: the fall starts near iovdd.
    let (levels, _) = our_ramp(&kit, &runner, Edge::Fall);
    assert!(!near(&levels), "fall levels {levels:?} pass for the rise");
}
