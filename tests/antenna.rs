use std::path::Path;

use wholepad::char::{cells, grid, netlists};
use wholepad::check::antenna::{self, TRANSIENT_CELL, TRANSIENT_CORNER};
use wholepad::kit::Corner;
use wholepad::kit::repair::{self, REPAIRED_NETLIST};

mod common;

#[test]
fn dc_sweeps_agree_at_every_corner() {
    let kit = common::kit();
    let build = common::folder("antenna-dc");
    let runner = common::runner(&kit, build.clone(), 4);
    let (repaired, repair) = netlists::write_repaired(&kit, &build).unwrap();
    let corners: Vec<&Corner> = kit.corners.iter().collect();
    let sweeps = antenna::dc(&runner, &corners, &repair, &repaired, antenna::reverse_bias(&kit)).unwrap();
    assert_eq!(sweeps.len(), 6);
    for sweep in &sweeps {
        sweep.gate().unwrap();
        assert_eq!(sweep.points.last().unwrap().bias, 7.2);
    }
}

#[test]
fn a_doubled_breakdown_current_fails() {
    let kit = common::kit();
    let build = common::folder("antenna-doubled");
    let runner = common::runner(&kit, build.clone(), 1);

    // The repaired card of a test copy of diodes.lib with darea's ibv doubled
    let mut files = repair::diode_files(&kit).unwrap();
    let (_, text) = files.iter_mut().find(|(path, _)| path.ends_with("diodes.lib")).unwrap();
    assert!(text.contains("ibv=3.458E-007 tcv=0.001 nbv = 48.9"));
    *text = text.replace("ibv=3.458E-007 tcv=0.001 nbv = 48.9", "ibv=6.916E-007 tcv=0.001 nbv = 48.9");
    let netlist = std::fs::read_to_string(&kit.io_netlist).unwrap();
    let doubled = repair::repair_text(&netlist, "a test copy", &files, &[25.0]).unwrap();
    let path = build.join("netlists").join(REPAIRED_NETLIST);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(&path, &doubled.text).unwrap();

    // Judged against the kit's removed step, not the doubled one
    let (_, kit_repair) = netlists::write_repaired(&kit, &common::folder("antenna-doubled-reference")).unwrap();
    let corner = kit.corner("typ_1p2V_3p3V_25C").unwrap();
    let sweeps = antenna::dc(&runner, &[corner], &kit_repair, &path, antenna::reverse_bias(&kit)).unwrap();
    let error = sweeps[0].gate().unwrap_err().to_string();
    assert!(error.contains("more apart than the removed step"), "{error}");
}

#[test]
fn transients_where_the_kits_card_finishes() {
    let kit = common::kit();
    let build = common::folder("antenna-transient");
    let runner = common::runner(&kit, build.clone(), 4);
    let (repaired, _) = netlists::write_repaired(&kit, &build).unwrap();
    let cell = cells::characterised(TRANSIENT_CELL).unwrap();
    let kit_card = netlists::prepare(&kit.io_netlist, &build, cell.name, Some("kit")).unwrap();
    let repaired_card = netlists::prepare(&repaired, &build, cell.name, None).unwrap();
    assert!(std::fs::read_to_string(&kit_card.path).unwrap().contains(" dantenna "));
    assert!(std::fs::read_to_string(&repaired_card.path).unwrap().contains(" dantenna_ngspice "));

    let grid = grid::read(Path::new(env!("CARGO_MANIFEST_DIR")), cell, &cell.arcs[0]).unwrap();
    let points = [grid.fastest(), grid.slowest()];
    let corner = kit.corner(TRANSIENT_CORNER).unwrap();
    let pairs = antenna::transient(&runner, corner, cell, &points, &kit_card, &repaired_card).unwrap();
    assert_eq!(pairs.len(), 4);
    antenna::transient_gate(&pairs).unwrap();

    // The two cards run apart: a shared copy would show no shift at all.
    assert!(pairs.iter().any(|pair| pair.shift_pct() > 0.0));
}
