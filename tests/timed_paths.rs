use std::path::{Path, PathBuf};

use wholepad::char::cells::Edge;
use wholepad::char::decks::T_START;
use wholepad::char::paths::{PATHS, TimedPath, deck, spice_arrival};
use wholepad::char::{netlists, recipe};
use wholepad::check::paths::{self, SCRIPT, Timing};
use wholepad::kit::Kit;
use wholepad::kit::liberty::read_tables;

mod common;

use common::kit;

const CORNER: &str = "typ_1p2V_3p3V_25C";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

// Our Liberty files do not hold sg13g2_IOPadOut16mA or sg13g2_IOPadInOut30mA yet, so
// the OpenSTA side is tried on the kit's Liberty of the same corner.
fn kit_liberty(kit: &Kit) -> PathBuf {
    kit.corner(CORNER).unwrap().liberty.clone()
}

/// The arrival that the path's tables give at the slews and loads OpenSTA reports, stage
/// by stage, taking each stage's delay from the tables of `tables_edge`.
fn by_hand(liberty: &Path, path: &TimedPath, timing: &Timing, tables_edge: Edge) -> Vec<(String, f64, f64)> {
    let kind = match tables_edge {
        Edge::Rise => "cell_rise",
        Edge::Fall => "cell_fall",
    };
    let mut stages = Vec::new();
    for stage in path.stages {
        let cell = path.instance(stage.instance).unwrap().cell;
        let tables = read_tables(liberty, &[cell]).unwrap();
        let found: Vec<_> = tables
            .iter()
            .filter(|table| {
                table.pin == stage.output
                    && table.related_pin == stage.input
                    && table.timing_type == "combinational"
                    && table.kind == kind
            })
            .collect();
        assert_eq!(found.len(), 1, "{cell} {}->{} {kind}", stage.input, stage.output);
        let input = timing.point(&format!("{}/{}", stage.instance, stage.input)).unwrap();
        let output = timing.point(&format!("{}/{}", stage.instance, stage.output)).unwrap();
        let delay = found[0].table.lookup(input.slew.unwrap(), output.cap.unwrap());
        stages.push((output.pin.clone(), delay, output.delay));
    }
    stages
}

#[test]
fn opensta_arrivals_are_the_sum_of_the_table_delays() {
    let kit = kit();
    let liberty = kit_liberty(&kit);
    for path in &PATHS {
        let timings = paths::time_path(root(), &liberty, path).unwrap();
        for (edge, timing) in &timings {
            let other = match edge {
                Edge::Rise => Edge::Fall,
                Edge::Fall => Edge::Rise,
            };
            let stages = by_hand(&liberty, path, timing, *edge);
            let sum: f64 = stages.iter().map(|(_, delay, _)| delay).sum();
            eprintln!("{} c2p {}: OpenSTA {} ns, tables {sum} ns", path.name, edge.name(), timing.arrival);
            for (pin, table, reported) in &stages {
                assert!((table - reported).abs() <= 0.001, "{pin}: tables {table} ns, OpenSTA {reported} ns");
            }
            assert!((sum - timing.arrival).abs() <= 0.001, "tables {sum} ns, OpenSTA {} ns", timing.arrival);

            // The other edge's tables at the same points must miss by more than 1 ps, or a
            // path timed through the wrong arc would pass.
            let wrong: f64 = by_hand(&liberty, path, timing, other).iter().map(|(_, delay, _)| delay).sum();
            assert!((wrong - timing.arrival).abs() > 0.001, "{} {}: {wrong} ns", path.name, edge.name());
        }
    }
}

#[test]
fn a_missing_liberty_or_one_without_the_cells_fails() {
    let missing = root().join("tests/cases/paths/nokit.lib");
    let error = paths::time_path(root(), &missing, &PATHS[0]).unwrap_err().to_string();
    assert!(error.contains("is missing"), "{error}");

    let header = root().join("tests/fixtures/sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
    for path in &PATHS {
        let error = format!("{:#}", paths::time_path(root(), &header, path).unwrap_err());
        assert!(error.contains("holds no sg13g2_IOPad"), "{error}");

        // OpenSTA alone fails on the same file too, by its warning of a black box.
        let output = paths::sta(&root().join(SCRIPT), &header, &path.netlist(root()), path.name).unwrap();
        let error = format!("{:#}", paths::parse(&output, path).unwrap_err());
        assert!(error.contains("not found"), "{error}");
    }

    let garbled = root().join("tests/cases/liberty/garbled.lib");
    let error = format!(
        "{:#}",
        paths::sta(&root().join(SCRIPT), &garbled, &PATHS[0].netlist(root()), "out16ma_in").unwrap_err()
    );
    assert!(error.contains("syntax error"), "{error}");
}

#[test]
fn without_the_bidirectional_setting_opensta_skips_the_inout_path() {
    let kit = kit();
    let script = std::fs::read_to_string(root().join(SCRIPT)).unwrap();
    let setting = "set sta_internal_bidirect_instance_paths_enabled 1\n";
    assert!(script.contains(setting));
    let folder = common::folder("paths-bidirect");
    let without = folder.join("timed_paths.tcl");
    std::fs::write(&without, script.replace(setting, "")).unwrap();

    let path = &PATHS[1];
    let output = paths::sta(&without, &kit_liberty(&kit), &path.netlist(root()), path.name).unwrap();
    let error = format!("{:#}", paths::parse(&output, path).unwrap_err());
    assert!(error.contains("found no path from c2p rise"), "{error}");
}

#[test]
fn the_transistor_side_finishes_at_one_corner() {
    let kit = kit();
    let corner = kit.corner(CORNER).unwrap();
    let runner = common::runner(&kit, common::folder("paths-spice"), 2);
    let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
    let text = std::fs::read_to_string(&repaired).unwrap();

    let settings = recipe::adopted(CORNER).unwrap().arcs();
    let mut decks = Vec::new();
    for path in &PATHS {
        for edge in [Edge::Rise, Edge::Fall] {
            decks.push((path.name, edge, deck(corner, path, edge, &repaired, &text, &settings, "paths").unwrap()));
        }
    }

    // Every deck includes the whole repaired netlist, never a copy of one cell.
    let (_, _, first) = &decks[0];
    assert!(first.text.contains(".include ../../../../netlists/sg13g2_io_ngspice.spi\n"), "{}", first.text);
    assert!(first.text.contains(".option autostop\n"));

    // A 0.1 ns transition between the kit's 10% and 90% points is a 0.125 ns ramp.
    let ramp = format!("PWL(0 0 {T_START:e} 0 ");
    let end: f64 = first.text.split(&ramp).nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap();
    assert!((end - T_START - 0.125e-9).abs() < 1e-15, "{}", first.text);

    let outcomes = runner.run_all(&decks.iter().map(|(_, _, deck)| deck.clone()).collect::<Vec<_>>(), "paths");
    let mut arrivals = Vec::new();
    for ((name, edge, _), outcome) in decks.iter().zip(outcomes) {
        let outcome = outcome.unwrap();
        let arrival = spice_arrival(&outcome).unwrap();
        eprintln!(
            "{CORNER} {name} c2p {}: {arrival} ns, {} points, {:.0} s",
            edge.name(),
            outcome.points,
            outcome.cpu_s
        );
        arrivals.push(arrival);
    }
    for pair in arrivals.chunks(2) {
        assert!((pair[0] - pair[1]).abs() > 0.01 * pair[0], "rise {} ns and fall {} ns", pair[0], pair[1]);
    }

    // The gate fails at a corner whose Liberty lacks the cells, and its report says why.
    let header = root().join("tests/fixtures/sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
    let report = runner.build.join("timed-paths.md");
    let error = paths::run(&kit, &runner, root(), &[(CORNER.to_string(), header)], &report).unwrap_err().to_string();
    assert!(error.contains("holds no sg13g2_IOPadIn"), "{error}");
    assert!(error.contains("holds no sg13g2_IOPadInOut30mA"), "{error}");
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains("No path was compared.") && text.contains("## Paths not timed"), "{text}");
    let row = format!("| {CORNER} | out16ma_in | rise | none | {:.4} | none |", arrivals[0]);
    assert!(text.contains(&row), "{text}");
}
