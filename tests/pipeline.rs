use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use wholepad::char::cells::{self, CellSpec};
use wholepad::char::grid::{self, Grid};
use wholepad::char::library::Plan;
use wholepad::char::netlists;
use wholepad::char::recipe;
use wholepad::check::kit_compare;

const CORNER: &str = "fast_1p65V_3p6V_m40C";

mod common;

/// 2x2 grids at the corners of each kit grid, so that every stage from the decks to the
/// Liberty file runs in seconds.
fn trial_root(name: &str) -> PathBuf {
    let root = common::folder(name);
    let project = Path::new(env!("CARGO_MANIFEST_DIR"));
    for cell in cells::CHARACTERISED.iter() {
        for arc in cell.arcs {
            let full = grid::read(project, cell, arc).unwrap();
            let small = Grid {
                index_1: vec![full.index_1[0], *full.index_1.last().unwrap()],
                index_2: vec![full.index_2[0], *full.index_2.last().unwrap()],
            };
            let path = grid::path(&root, cell, arc);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, small.text("corners of the kit grid")).unwrap();
        }
    }
    root
}

#[test]
fn decks_to_liberty_that_opensta_reads() {
    let kit = common::kit();
    let root = trial_root("pipeline");
    let build = root.join("build");
    std::fs::create_dir_all(&build).unwrap();
    let runner = common::runner(&kit, build.clone(), 2);

    assert!(recipe::adopted(CORNER).is_some(), "{CORNER} is not an adopted corner");
    let cells: Vec<&'static CellSpec> = cells::CHARACTERISED.iter().collect();
    let (repaired, _) = netlists::write_repaired(&kit, &build).unwrap();
    let mut netlists = BTreeMap::new();
    for cell in &cells {
        netlists.insert(cell.name.to_string(), netlists::prepare(&repaired, &build, cell.name, None).unwrap());
    }
    let plan =
        Plan { kit: &kit, runner: &runner, root: &root, build: &build, netlists: &netlists, recipes: &recipe::ADOPTED };
    let corner = kit.corner(CORNER).unwrap();
    let waveforms = plan.driver_waveforms(&[corner]);
    let built = plan.corner(corner, &cells, &waveforms[CORNER]).unwrap();
    assert!(built.failures.is_empty(), "{:?}", built.failures);

    // Without driver waveforms the cells with an arc from a pad are left out, and only they.
    let without = plan.corner(corner, &cells, &Err("no waveform was measured".to_string())).unwrap();
    let left_out: Vec<&str> = without.failures.iter().map(|failure| failure.cell.as_str()).collect();
    assert_eq!(left_out, ["sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"]);
    assert!(without.failures.iter().all(|failure| failure.reason == "no waveform was measured"));
    assert_eq!(without.cells.len(), cells.len() - 2);
    let liberty = build.join("lib/pipeline.lib");
    std::fs::create_dir_all(liberty.parent().unwrap()).unwrap();
    std::fs::write(&liberty, wholepad::views::liberty::write(&built.library.unwrap())).unwrap();

    // OpenSTA reads it without a word
    let script = root.join("read.tcl");
    std::fs::write(&script, format!("read_liberty {}\nputs [llength [get_lib_cells */*]]\n", liberty.display()))
        .unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{text}");
    assert!(!text.to_lowercase().contains("warning") && !text.to_lowercase().contains("error"), "{text}");
    assert!(text.lines().any(|line| line.trim() == cells.len().to_string()), "{text}");

    // Every inout or three-state pin carries a capacitance
    let names: Vec<&str> = cells.iter().map(|cell| cell.name).collect();
    assert_eq!(wholepad::kit::liberty::read_pins_and_bare(&liberty, &names).unwrap().1, Vec::<String>::new());

    // The pads that start an arc name both waveforms, whose rows are those arcs' transitions
    let (tables, pins) = wholepad::kit::liberty::read_driver_waveforms(&liberty, &names).unwrap();
    let named: Vec<(&str, &str)> = pins.iter().map(|pin| (pin.cell.as_str(), pin.pin.as_str())).collect();
    assert_eq!(named, [("sg13g2_IOPadIn", "pad"), ("sg13g2_IOPadInOut30mA", "pad")]);
    for pin in &pins {
        assert_eq!((pin.rise.as_deref(), pin.fall.as_deref()), (Some("pad_edge_rise"), Some("pad_edge_fall")));
    }
    let transitions: Vec<f64> = ["sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"]
        .iter()
        .flat_map(|name| {
            let cell = cells::characterised(name).unwrap();
            let arc = cell.arcs.iter().find(|arc| arc.input == "pad").unwrap();
            grid::read(&root, cell, arc).unwrap().index_1
        })
        .collect();
    assert_eq!(tables.len(), 2);
    for table in &tables {
        assert!(transitions.iter().all(|slew| table.index_1.contains(slew)), "{table:?}");
        assert_eq!(table.index_1.len(), table.values.len());
    }

    // Read back, each figure is a number of the right sign and size, and a disable
    // transition repeats the enable transition of its cell and edge
    let ours = wholepad::kit::liberty::read_tables(&liberty, &names).unwrap();
    let arcs: usize = cells.iter().map(|cell| cell.arcs.len()).sum();
    assert_eq!(ours.len(), 4 * arcs);
    for table in &ours {
        for row in &table.table.values {
            for value in row {
                assert!(value.is_finite() && value.abs() < 20.0, "{} {} {value}", table.cell, table.kind);
                if table.kind.ends_with("transition") {
                    assert!(*value > 0.0, "{} {} {value}", table.cell, table.kind);
                }
            }
        }
        if table.timing_type == "three_state_disable" && table.kind.ends_with("transition") {
            let enable = ours.iter().find(|enable| {
                (&enable.cell, &enable.related_pin, &enable.kind) == (&table.cell, &table.related_pin, &table.kind)
                    && enable.timing_type == "three_state_enable"
            });
            assert_eq!(Some(&table.table), enable.map(|enable| &enable.table), "{} {}", table.cell, table.kind);
        }
    }

    // The comparison takes every kit grid point of every table but the kit's disable
    // transitions, and lists those and the eight kit tables of the c2p_en arcs that our
    // sg13g2_IOPadInOut30mA leaves out
    let theirs = wholepad::kit::liberty::read_tables(&corner.liberty, &names).unwrap();
    let ours = kit_compare::read_ours(&liberty, &names).unwrap();
    let comparison = kit_compare::compare(&[(CORNER.to_string(), ours)], &[(CORNER.to_string(), theirs)]).unwrap();
    let disable_arcs = cells
        .iter()
        .flat_map(|cell| cell.arcs)
        .filter(|arc| arc.timing_type == cells::TimingType::ThreeStateDisable)
        .count();
    assert_eq!(comparison.corners[0].points.len(), (4 * arcs - 2 * disable_arcs) * 42);
    assert_eq!(comparison.corners[0].not_compared.len(), 2 * disable_arcs + 8);
}
