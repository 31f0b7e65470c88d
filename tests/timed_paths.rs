use std::path::{Path, PathBuf};

use wholepad::char::cells::Edge;
use wholepad::char::decks::T_START;
use wholepad::char::paths::Library;
use wholepad::char::paths::{PATHS, PathNetlists, Row, deck, rows_at, spice_arrival};
use wholepad::char::{netlists, recipe};
use wholepad::check::paths::{self, PathDelay, SCRIPT, Timing};
use wholepad::kit::Kit;
use wholepad::kit::liberty::{LibertyTable, read_tables};
use wholepad::table::Table;

mod common;

use common::kit;

const CORNER: &str = "typ_1p2V_3p3V_25C";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

// The OpenSTA side is tried on the kit's Liberty of the same corner, which needs no build.
fn kit_liberty(kit: &Kit) -> PathBuf {
    kit.corner(CORNER).unwrap().liberty.clone()
}

/// The path's row at the corner with the smallest board.
fn row(path: usize) -> &'static Row {
    rows_at(&PATHS[path], CORNER).unwrap()[0]
}

/// The one table of `kind` from `related_pin` to `pin` with `timing_type` among `tables`.
fn only_table<'a>(
    tables: &'a [LibertyTable],
    pin: &str,
    related_pin: &str,
    timing_type: &str,
    kind: &str,
) -> &'a Table {
    let found: Vec<_> = tables
        .iter()
        .filter(|table| {
            table.pin == pin
                && table.related_pin == related_pin
                && table.timing_type == timing_type
                && table.kind == kind
        })
        .collect();
    assert_eq!(found.len(), 1, "{related_pin}->{pin} {timing_type} {kind}");
    &found[0].table
}

/// The arrival that the path's tables give at the slews and loads OpenSTA reports, stage
/// by stage, each stage's delay from the table of its output edge, or of the other edge
/// where `turned`. Pads take their tables from `liberty` and stdcells from `stdcells`.
fn by_hand(liberty: &Path, stdcells: &Path, row: &Row, timing: &Timing, turned: bool) -> Vec<(String, f64, f64)> {
    let path = row.path;
    let mut stages = Vec::new();
    for stage in path.stages {
        let instance = path.instance(stage.instance).unwrap();
        let file = match instance.library {
            Library::Pads => liberty,
            Library::Stdcells => stdcells,
        };
        let output = timing.point(&format!("{}/{}", stage.instance, stage.output)).unwrap();
        let edge = if turned { output.edge.opposite() } else { output.edge };
        let kind = match edge {
            Edge::Rise => "cell_rise",
            Edge::Fall => "cell_fall",
        };
        let tables = read_tables(file, &[instance.cell]).unwrap();
        let table = only_table(&tables, stage.output, stage.input, "combinational", kind);
        let input = timing.point(&format!("{}/{}", stage.instance, stage.input)).unwrap();
        let delay = table.lookup(input.slew.unwrap(), output.cap.unwrap());
        stages.push((output.pin.clone(), delay, output.delay));
    }
    stages
}

#[test]
fn opensta_arrivals_are_the_sum_of_the_table_delays() {
    let kit = kit();
    let liberty = kit_liberty(&kit);
    let stdcells = kit.stdcell_liberty(kit.corner(CORNER).unwrap()).unwrap();
    for index in 0..PATHS.len() {
        let row = row(index);
        let given = row.path.has_stdcells().then_some(stdcells.as_path());
        let timings = paths::time_path(root(), &liberty, given, row).unwrap();
        assert_eq!(timings.len(), 4);
        for ((edge, delay), timing) in &timings {
            let stages = by_hand(&liberty, &stdcells, row, timing, false);
            let sum: f64 = stages.iter().map(|(_, delay, _)| delay).sum();
            let name = row.path.name;
            let input = row.path.input;
            eprintln!(
                "{name} {input} {} {}: OpenSTA {} ns, tables {sum} ns",
                edge.name(),
                delay.name(),
                timing.arrival
            );
            for (pin, table, reported) in &stages {
                assert!((table - reported).abs() <= 0.001, "{pin}: tables {table} ns, OpenSTA {reported} ns");
            }
            assert!((sum - timing.arrival).abs() <= 0.001, "tables {sum} ns, OpenSTA {} ns", timing.arrival);

            // The other edge's tables at the same points must miss by more than 1 ps, or a
            // path timed through the wrong arc would pass.
            let wrong: f64 = by_hand(&liberty, &stdcells, row, timing, true).iter().map(|(_, delay, _)| delay).sum();
            assert!((wrong - timing.arrival).abs() > 0.001, "{name} {}: {wrong} ns", edge.name());
        }
    }
}

#[test]
fn a_missing_liberty_or_one_without_the_cells_fails() {
    let kit = kit();
    let stdcells = kit.stdcell_liberty(kit.corner(CORNER).unwrap()).unwrap();
    let missing = root().join("tests/cases/paths/nokit.lib");
    let error = paths::time_path(root(), &missing, None, row(0)).unwrap_err().to_string();
    assert!(error.contains("is missing"), "{error}");
    let error = paths::time_path(root(), &kit_liberty(&kit), Some(&missing), row(2)).unwrap_err().to_string();
    assert!(error.contains("nokit.lib is missing"), "{error}");

    // A framed path needs the stdcell Liberty, and a pad path takes none.
    let error = paths::time_path(root(), &kit_liberty(&kit), None, row(2)).unwrap_err().to_string();
    assert!(error.contains("no stdcell Liberty file was given"), "{error}");
    let error = paths::time_path(root(), &kit_liberty(&kit), Some(&stdcells), row(0)).unwrap_err().to_string();
    assert!(error.contains("holds no stdcell"), "{error}");

    // Our Liberty in place of the stdcells' lacks the stdcells.
    let error = paths::time_path(root(), &kit_liberty(&kit), Some(&kit_liberty(&kit)), row(3)).unwrap_err();
    assert!(error.to_string().contains("holds no sg13g2_buf_4"), "{error}");

    let header = root().join("tests/fixtures/sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
    for index in 0..PATHS.len() {
        let row = row(index);
        let given = row.path.has_stdcells().then_some(stdcells.as_path());
        let error = format!("{:#}", paths::time_path(root(), &header, given, row).unwrap_err());
        assert!(error.contains("holds no sg13g2_IOPad"), "{error}");

        // OpenSTA alone fails on the same file too, by its warning of a black box.
        let output = paths::sta(&root().join(SCRIPT), &header, given, &row.path.netlist(root()), row).unwrap();
        let error = format!("{:#}", paths::parse(&output, row).unwrap_err());
        assert!(error.contains("not found"), "{error}");
    }

    let garbled = root().join("tests/cases/liberty/garbled.lib");
    let error = format!(
        "{:#}",
        paths::sta(&root().join(SCRIPT), &garbled, None, &PATHS[0].netlist(root()), row(0)).unwrap_err()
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

    let row = row(1);
    let output = paths::sta(&without, &kit_liberty(&kit), None, &row.path.netlist(root()), row).unwrap();
    let error = format!("{:#}", paths::parse(&output, row).unwrap_err());
    assert!(error.contains("found no path from c2p rise"), "{error}");
}

#[test]
fn the_transistor_side_finishes_at_one_corner() {
    let kit = kit();
    let corner = kit.corner(CORNER).unwrap();
    let runner = common::runner(&kit, common::folder("paths-spice"), 2);
    let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
    let netlists = PathNetlists::read(&kit, &repaired).unwrap();

    let settings = recipe::adopted(CORNER).unwrap().arcs();
    let mut decks = Vec::new();
    for index in 0..PATHS.len() {
        for edge in [Edge::Rise, Edge::Fall] {
            decks.push((row(index), edge, deck(corner, row(index), edge, &netlists, &settings, "paths").unwrap()));
        }
    }

    // Every deck includes the whole repaired netlist, never a copy of one cell.
    let (_, _, first) = &decks[0];
    assert!(first.text.contains(".include ../../../../netlists/sg13g2_io_ngspice.spi\n"), "{}", first.text);
    assert!(first.text.contains(".option autostop\n"));
    assert!(!first.text.contains("sg13g2_stdcell"), "{}", first.text);

    // A framed deck includes the kit's stdcell netlist by name, which the runner finds on
    // the kit's sourcepath, so the deck's cache key hashes it.
    let (_, _, framed) = &decks[4];
    assert!(framed.text.contains(".include sg13g2_stdcell.spice\n"), "{}", framed.text);
    let included = runner.env.includes(&framed.text, &runner.folder(framed)).unwrap();
    let stdcell_netlist = std::fs::canonicalize(&kit.stdcell_netlist).unwrap();
    assert!(included.contains(&stdcell_netlist), "{included:?}");
    assert!(framed.text.contains("Cboard board 0 3.55p\nCy y 0 0.01p\n"), "{}", framed.text);
    assert!(framed.text.contains("when v(y)=0.6 fall=1\n"), "{}", framed.text);

    // A port held high by case analysis is held at vdd by a source of its own.
    let (_, _, held) = &decks[10];
    assert!(held.text.contains("\nVen en 0 1.2\nXbuffer c2p a vdd vss sg13g2_buf_4\n"), "{}", held.text);
    assert!(held.text.contains("board 1 pF, y 0.01 pF, en at vdd\n"), "{}", held.text);

    // A 0.1 ns transition between the kit's 10% and 90% points is a 0.125 ns ramp.
    let ramp = format!("PWL(0 0 {T_START:e} 0 ");
    for (_, _, deck) in [&decks[0], &decks[4]] {
        let end: f64 = deck.text.split(&ramp).nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap();
        assert!((end - T_START - 0.125e-9).abs() < 1e-15, "{}", deck.text);
    }

    let outcomes = runner.run_all(&decks.iter().map(|(_, _, deck)| deck.clone()).collect::<Vec<_>>(), "paths");
    let mut arrivals = Vec::new();
    for ((row, edge, _), outcome) in decks.iter().zip(outcomes) {
        let outcome = outcome.unwrap();
        let arrival = spice_arrival(&outcome, row.path).unwrap();
        eprintln!(
            "{CORNER} {} {} {}: {arrival} ns, {} points, {:.0} s",
            row.path.name,
            row.path.input,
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
    let row = format!("| {CORNER} | out16ma_in | 5 | rise | {:.4} | none | none | none | none |", arrivals[0]);
    assert!(text.contains(&row), "{text}");
    let row = format!("| {CORNER} | out4ma_in | 3.55 | fall | {:.4} | none | none | none | none |", arrivals[5]);
    assert!(text.contains(&row), "{text}");
}

/// Our sample Liberty of the corner, which the build writes.
fn sample() -> PathBuf {
    root().join(format!("reports/wholepad_sg13g2_io_{CORNER}.lib"))
}

/// The slews that OpenSTA gives the driver's pad on `edge`, late and early, and the slews
/// that the driver's c2p to pad and three_state_enable tables give at the pad load, the
/// first at OpenSTA's c2p slew and the second at the 0 ns slew of the held c2p_en. A driver
/// without an enable arc gives none for it.
fn pad_slews(liberty: &Path, stdcells: &Path, row: &Row, edge: Edge) -> ([f64; 2], f64, Option<f64>) {
    let timings = paths::time_path(root(), liberty, Some(stdcells), row).unwrap();
    let slews = PathDelay::BOTH.map(|delay| timings[&(edge, delay)].point("driver/pad").unwrap().slew.unwrap());
    let timing = &timings[&(edge, PathDelay::Max)];
    let (c2p, pad) = (timing.point("driver/c2p").unwrap(), timing.point("driver/pad").unwrap());
    let kind = match pad.edge {
        Edge::Rise => "rise_transition",
        Edge::Fall => "fall_transition",
    };
    let tables = read_tables(liberty, &[row.path.instance("driver").unwrap().cell]).unwrap();
    let cap = pad.cap.unwrap();
    let driven = only_table(&tables, "pad", "c2p", "combinational", kind).lookup(c2p.slew.unwrap(), cap);
    let enabled = tables
        .iter()
        .any(|table| table.related_pin == "c2p_en")
        .then(|| only_table(&tables, "pad", "c2p_en", "three_state_enable", kind).lookup(0.0, cap));
    (slews, driven, enabled)
}

/// A copy of the sample whose three_state_disable `kind` table of `cell` holds `value` at
/// every point.
fn planted(cell: &str, kind: &str, value: &str, name: &str) -> PathBuf {
    let text = std::fs::read_to_string(sample()).unwrap();
    let cell = text.find(&format!("cell ({cell})")).unwrap();
    let disable = cell + text[cell..].find("timing_type : three_state_disable;").unwrap();
    let start = disable + text[disable..].find(kind).unwrap();
    let values = start + text[start..].find("values (").unwrap();
    let end = values + text[values..].find(");").unwrap();
    let rows: Vec<String> = text[values..end]
        .split('"')
        .enumerate()
        .map(|(place, part)| match place % 2 {
            1 => part.split(", ").map(|_| value).collect::<Vec<_>>().join(", "),
            _ => part.to_string(),
        })
        .collect();
    let copy = format!("{}{}{}", &text[..values], rows.join("\""), &text[end..]);
    assert_ne!(copy, text);
    let file = common::folder("paths-disable-transition").join(name);
    std::fs::write(&file, copy).unwrap();
    file
}

#[test]
fn the_pad_of_a_held_three_state_driver_keeps_its_driven_slews() {
    let kit = kit();
    let stdcells = kit.stdcell_liberty(kit.corner(CORNER).unwrap()).unwrap();

    // The sample's disable transitions repeat its enable transitions, and its disable
    // delays are positive.
    let tables = read_tables(&sample(), &["sg13g2_IOPadTriOut16mA"]).unwrap();
    for kind in ["rise_transition", "fall_transition"] {
        let disable = only_table(&tables, "pad", "c2p_en", "three_state_disable", kind);
        assert_eq!(disable, only_table(&tables, "pad", "c2p_en", "three_state_enable", kind));
    }
    for kind in ["cell_rise", "cell_fall"] {
        let delays = only_table(&tables, "pad", "c2p_en", "three_state_disable", kind);
        assert!(delays.values.iter().flatten().all(|&value| value > 0.0), "{kind}");
    }

    // With c2p_en held high, OpenSTA gives the pad of each three-state driver at the
    // smallest board the larger slew of its c2p and enable arcs, each a driven edge, for
    // the late arrival and the smaller for the early one. A driver without an enable arc
    // keeps its c2p arc's slew on both.
    for path in [5, 6, 7] {
        for edge in [Edge::Rise, Edge::Fall] {
            let ([late, early], driven, enabled) = pad_slews(&sample(), &stdcells, row(path), edge);
            let name = PATHS[path].name;
            eprintln!("{name} {}: pad {late} and {early} ns, c2p arc {driven} ns, enable {enabled:?} ns", edge.name());
            let enabled = enabled.unwrap_or(driven);
            assert!((late - driven.max(enabled)).abs() <= 1e-3, "{name} {}: {late} ns", edge.name());
            assert!((early - driven.min(enabled)).abs() <= 1e-3, "{name} {}: {early} ns", edge.name());
        }
    }

    // A disable fall transition of 3 ns, the fixture's pull at slow_1p08V_3p0V_125C, takes
    // the falling pad's late slew in a copy, and one of 0 ns its early slew.
    let slow = planted("sg13g2_IOPadTriOut16mA", "fall_transition", "3", "slow.lib");
    let ([late, early], driven, enabled) = pad_slews(&slow, &stdcells, row(5), Edge::Fall);
    let least = driven.min(enabled.unwrap());
    assert!((late - 3.0).abs() <= 1e-3 && (early - least).abs() <= 1e-3, "{late} ns, {early} ns, {least} ns");
    let fast = planted("sg13g2_IOPadTriOut16mA", "fall_transition", "0", "fast.lib");
    let ([late, early], driven, enabled) = pad_slews(&fast, &stdcells, row(5), Edge::Fall);
    let most = driven.max(enabled.unwrap());
    assert!((late - most).abs() <= 1e-3 && early.abs() <= 1e-3, "{late} ns, {early} ns, {most} ns");
}
