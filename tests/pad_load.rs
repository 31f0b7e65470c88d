use std::path::Path;

use wholepad::char::cells;
use wholepad::char::cells::Edge;
use wholepad::char::library::Probe;
use wholepad::char::netlists;
use wholepad::check::agreement::{self, Pass};
use wholepad::check::pad_load;
use wholepad::kit::liberty::read_tables;
use wholepad::limits::{LIMITS_FILE, Limits};
use wholepad::views::sdf::OutputEdge;

mod common;

const CORNER: &str = "typ_1p2V_3p3V_25C";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// At 1 pF outside the cell the pad's own 0.16 pF is the largest share of the load on the
/// grid, so counting it twice moves the rise transition past the arc bound.
#[test]
fn triout16ma_at_one_pf_agrees_with_a_transistor_level_run() {
    let kit = common::kit();
    let limits = Limits::read(&root().join(LIMITS_FILE)).unwrap();
    // The committed sample of this corner, which signoff's rebuilt check holds to the build.
    let liberty_file = root().join(format!("reports/wholepad_sg13g2_io_{CORNER}.lib"));
    let folder = common::folder("pad-load-transistor");

    // OpenSTA
    let cell = cells::characterised("sg13g2_IOPadTriOut16mA").unwrap();
    assert_eq!((cell.arcs[0].input, cell.arcs[0].output), ("c2p", "pad"));
    let probe = Probe { cell, arc: 0, edge: Edge::Rise, slew: 0.2, load: 1.0 };
    let netlist_file = folder.join("top.v");
    std::fs::write(&netlist_file, pad_load::netlist(&[cell])).unwrap();
    let output = pad_load::sta(root(), &liberty_file, &netlist_file, &[probe]).unwrap();
    let reported = agreement::parse(&output).unwrap();
    let rise = reported.iter().find(|entry| entry.pass == Pass::Liberty && entry.edge == OutputEdge::Rise).unwrap();

    // ngspice on a deck written apart
    let (repaired, _) = netlists::write_repaired(&kit, &folder).unwrap();
    let measured = common::by_hand(
        &kit,
        "pad_load",
        "triout16ma_rise.sp",
        &folder.join("by-hand"),
        &repaired,
        &["rise_delay", "rise_transition"],
    );
    let (delay, transition) = (measured["rise_delay"] * 1e9, measured["rise_transition"] * 1e9);
    eprintln!(
        "OpenSTA at {} pF: delay {} ns, slew {} ns; ngspice at 1 pF outside the pad: {delay} ns, {transition} ns",
        rise.load, rise.delay, rise.slew
    );
    for (name, opensta, spice) in [("delay", rise.delay, delay), ("slew", rise.slew, transition)] {
        assert!(
            !limits.arc.misses(spice, opensta),
            "OpenSTA's {name} {opensta} ns against ngspice {spice} ns, past {}% or {} ps",
            limits.arc.pct,
            limits.arc.ns * 1000.0
        );
    }

    // The same table looked up with the pad's capacitance added once more misses.
    let tables = read_tables(&liberty_file, &[cell.name]).unwrap();
    let table = tables
        .iter()
        .find(|table| table.related_pin == "c2p" && table.pin == "pad" && table.kind == "rise_transition")
        .unwrap();
    let own = rise.load - 1.0;
    assert!((own - 0.159756).abs() < 1e-6, "OpenSTA adds {own} pF");
    let twice = table.table.lookup(0.2, rise.load + own);
    assert!(limits.arc.misses(transition, twice), "{twice} ns against ngspice {transition} ns");
}
