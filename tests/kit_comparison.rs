use std::path::Path;

use wholepad::check::kit_compare;
use wholepad::kit::liberty;

mod common;

const CORNER: &str = "typ_1p2V_3p3V_25C";

fn disable_transition(timing_type: &str, kind: &str) -> bool {
    timing_type == "three_state_disable" && kind.ends_with("_transition")
}

fn sample() -> (Vec<String>, std::path::PathBuf) {
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("reports/wholepad_sg13g2_io_{CORNER}.lib"));
    (liberty::cell_names(&sample).unwrap(), sample)
}

#[test]
fn kit_disable_transitions_are_fills_outside_the_median() {
    let (written, sample) = sample();
    let names: Vec<&str> = written.iter().map(String::as_str).collect();
    let ours = kit_compare::read_ours(&sample, &names).unwrap();
    let kit = common::kit();
    let theirs = liberty::read_tables(&kit.corner(CORNER).unwrap().liberty, &names).unwrap();

    // The kit writes the disable transitions of both three-state pads, and we write those of
    // sg13g2_IOPadTriOut16mA, since sg13g2_IOPadInOut30mA has no c2p_en arcs in our library.
    let mut expected: Vec<String> = theirs
        .iter()
        .filter(|table| disable_transition(&table.timing_type, &table.kind))
        .map(|table| format!("{} {}->{} three_state_disable {}", table.cell, table.related_pin, table.pin, table.kind))
        .collect();
    expected.sort();
    assert_eq!(expected.len(), 4, "{expected:?}");
    expected.retain(|name| name.starts_with("sg13g2_IOPadTriOut16mA"));
    assert_eq!(ours.iter().filter(|table| disable_transition(&table.timing_type, &table.kind)).count(), 2);

    let comparison =
        kit_compare::compare(&[(CORNER.to_string(), ours)], &[(CORNER.to_string(), theirs.clone())]).unwrap();
    let corner = &comparison.corners[0];

    // Median
    let inside: Vec<String> = corner
        .points
        .iter()
        .filter(|point| point.arc.ends_with("three_state_disable") && point.kind.ends_with("_transition"))
        .map(|point| format!("{} {} {}", point.cell, point.arc, point.kind))
        .collect();
    let mut tables = inside.clone();
    tables.dedup();
    assert!(inside.is_empty(), "{} points of {tables:?}", inside.len());
    let points: usize = theirs
        .iter()
        .filter(|table| !disable_transition(&table.timing_type, &table.kind))
        .filter(|table| !(table.cell == "sg13g2_IOPadInOut30mA" && table.related_pin == "c2p_en"))
        .map(|table| table.table.index_1.len() * table.table.index_2.len())
        .sum();
    assert_eq!(corner.points.len(), points);

    // Listing
    let listed = |reason: &str| -> Vec<String> {
        let mut listed: Vec<String> = corner
            .not_compared
            .iter()
            .filter(|table| table.reason == reason)
            .map(|table| format!("{} {} {}", table.cell, table.arc, table.kind))
            .collect();
        listed.sort();
        listed
    };
    assert_eq!(listed(kit_compare::DISABLE_TRANSITION), expected);
    let left_out = listed(kit_compare::LEFT_OUT);
    assert_eq!(left_out.len(), 8, "{left_out:?}");
    assert!(left_out.iter().all(|name| name.starts_with("sg13g2_IOPadInOut30mA c2p_en->pad")), "{left_out:?}");
    assert_eq!(corner.not_compared.len(), 10);
}

#[test]
fn points_are_written_under_the_build_folder_and_not_under_reports() {
    let (written, sample) = sample();
    let names: Vec<&str> = written.iter().map(String::as_str).collect();
    let ours = kit_compare::read_ours(&sample, &names).unwrap();
    let theirs = liberty::read_tables(&common::kit().corner(CORNER).unwrap().liberty, &names).unwrap();
    let root = common::folder("kit-comparison");
    kit_compare::run(&[(CORNER.to_string(), ours)], &[(CORNER.to_string(), theirs)], &[], &root, 25.0).unwrap();

    let csv = std::fs::read_to_string(root.join(format!("build/kit-comparison/{CORNER}.csv"))).unwrap();
    assert!(csv.starts_with("corner,cell,arc,kind,slew,load,ours,kit,error_pct\n"), "{csv}");
    let mut reports: Vec<String> = std::fs::read_dir(root.join("reports"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
        .collect();
    reports.sort();
    assert_eq!(reports, ["kit-comparison-typ_1p2V_3p3V_25C.svg", "kit-comparison.md"]);
}
