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

    // Both sides write the disable transitions of the two three-state pads.
    let mut expected: Vec<String> = theirs
        .iter()
        .filter(|table| disable_transition(&table.timing_type, &table.kind))
        .map(|table| format!("{} {}->{} three_state_disable {}", table.cell, table.related_pin, table.pin, table.kind))
        .collect();
    expected.sort();
    assert_eq!(expected.len(), 4, "{expected:?}");
    assert_eq!(ours.iter().filter(|table| disable_transition(&table.timing_type, &table.kind)).count(), 4);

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
        .map(|table| table.table.index_1.len() * table.table.index_2.len())
        .sum();
    assert_eq!(corner.points.len(), points);

    // Listing
    let mut listed: Vec<String> =
        corner.not_compared.iter().map(|table| format!("{} {} {}", table.cell, table.arc, table.kind)).collect();
    listed.sort();
    assert_eq!(listed, expected);
    assert!(corner.not_compared.iter().all(|table| table.reason.contains("kit fill")), "{:?}", corner.not_compared);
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
