use std::path::Path;

use wholepad::kit::liberty;

#[test]
fn each_sample_library_gives_its_bidirectional_pins_a_capacitance() {
    let reports = Path::new(env!("CARGO_MANIFEST_DIR")).join("reports");
    let mut samples: Vec<_> = std::fs::read_dir(&reports)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
        .collect();
    samples.sort();
    assert_eq!(samples.len(), 2, "{samples:?}");

    let mut bare = Vec::new();
    for sample in &samples {
        let cells = liberty::cell_names(sample).unwrap();
        let names: Vec<&str> = cells.iter().map(String::as_str).collect();
        for pin in liberty::read_pins_and_bare(sample, &names).unwrap().1 {
            bare.push(format!("{}: {pin}", sample.file_name().unwrap().to_string_lossy()));
        }
    }
    assert!(bare.is_empty(), "pins that are inout or three-state and carry no capacitance:\n{}", bare.join("\n"));
}
