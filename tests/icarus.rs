use std::path::{Path, PathBuf};
use std::process::Command;

use wholepad::check::icarus::{self, Event};
use wholepad::views::{sdf, verilog};

mod common;

/// The committed sample library, which any written library can stand for here.
const CORNER: &str = "fast_1p65V_3p6V_m40C";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A build folder with the models and the SDF file of the sample library.
fn build(name: &str) -> PathBuf {
    let build = common::folder(name).join("build");
    let liberty_file = root().join(format!("reports/wholepad_sg13g2_io_{CORNER}.lib"));
    verilog::write_models(&liberty_file, &build.join("verilog")).unwrap();
    let (instances, stated) = sdf::read_cases(root()).unwrap();
    let iopaths = sdf::iopaths_from(&liberty_file, &instances, &stated).unwrap();
    std::fs::create_dir_all(build.join("sdf")).unwrap();
    std::fs::write(sdf::sdf_path(&build, CORNER), sdf::write(CORNER, &[], &liberty_file, &iopaths)).unwrap();
    build
}

#[test]
fn the_test_design_keeps_to_the_sdf_and_the_specify_delays() {
    let build = build("icarus-pass");
    let report = build.join("icarus.md");
    icarus::run(root(), &build, &[CORNER], &report).unwrap();
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains(&format!("| {} |", icarus::SPECIFY)) && text.contains(&format!("| {CORNER} |")), "{text}");
    assert!(text.contains("Every run holds the bound."), "{text}");

    // Two edges of each of the seven combinational arcs that c2p or an outside drive moves,
    // four of the enable and disable arcs of triout16ma, and two more of inout30ma pad to
    // p2c as c2p moves its pad
    let runs = icarus::runs(root(), &build, &[CORNER]).unwrap();
    for run in &runs {
        let timed = run.result.as_ref().unwrap();
        assert_eq!(timed.len(), 20, "{}: {timed:?}", run.name);
        assert!(icarus::worst(timed).unwrap().difference_ps().abs() <= 0.5, "{}", run.name);
    }
}

/// The events that vvp prints with `sdf_file` annotated.
fn annotated(build: &Path, sdf_file: &Path) -> Vec<Event> {
    icarus::runs(root(), build, &[CORNER]).unwrap();
    let compiled = build.join(icarus::FOLDER).join("testbench.vvp");
    let output =
        Command::new("vvp").arg("-n").arg(compiled).arg(format!("+sdf={}", sdf_file.display())).output().unwrap();
    assert!(output.status.success() && output.stderr.is_empty());
    icarus::parse(&String::from_utf8_lossy(&output.stdout)).unwrap()
}

fn sdf_arcs(build: &Path) -> Vec<icarus::NetArc> {
    let (instances, _) = sdf::read_cases(root()).unwrap();
    let written = sdf::parse(&std::fs::read_to_string(sdf::sdf_path(build, CORNER)).unwrap()).unwrap();
    icarus::net_arcs(&instances, |arc| icarus::sdf_delays(&written, arc)).unwrap()
}

/// The written file with every value in ps under (TIMESCALE 1ps).
fn in_picoseconds(text: &str) -> String {
    let mut out = String::new();
    for line in text.lines() {
        let line = line.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)");
        let Some(start) = line.find("(IOPATH ") else {
            out.push_str(&line);
            out.push('\n');
            continue;
        };
        let words: Vec<&str> = line[start..].split_whitespace().collect();
        let values: Vec<String> = words[3..]
            .iter()
            .map(|word| {
                let value: f64 = word.trim_start_matches('(').trim_end_matches(')').parse().unwrap();
                format!("({:.3})", value * 1000.0)
            })
            .collect();
        out.push_str(&format!("{}{} {} {} {})\n", &line[..start], words[0], words[1], words[2], values.join(" ")));
    }
    out
}

#[test]
fn an_sdf_in_ps_annotates_delays_a_thousand_times_too_long() {
    let build = build("icarus-ps");
    let file = sdf::sdf_path(&build, CORNER);
    let text = std::fs::read_to_string(&file).unwrap();
    let ps = in_picoseconds(&text);
    assert!(ps.contains("(TIMESCALE 1ps)") && ps != text);
    let (ours, scaled) = (sdf::parse(&text).unwrap(), sdf::parse(&ps).unwrap());
    assert_eq!(ours.len(), scaled.len());
    for (ours, scaled) in ours.iter().zip(&scaled) {
        assert_eq!(ours.values.len(), scaled.values.len());
        assert!(ours.values.iter().zip(&scaled.values).all(|(a, b)| (a - b).abs() < 1e-9), "{scaled:?}");
    }
    std::fs::write(&file, ps).unwrap();

    // Icarus reads the values in ns, so the pad to p2c delays alone outlast the 50 ns steps
    // and the run no longer follows the run without SDF.
    let runs = icarus::runs(root(), &build, &[CORNER]).unwrap();
    assert!(runs[0].result.is_ok());
    let error = format!("{:#}", runs[1].result.as_ref().unwrap_err());
    assert!(error.contains("changes otherwise than in the run without SDF"), "{error}");
}

#[test]
fn a_testbench_edge_1_1_ps_late_fails() {
    let build = build("icarus-late");
    let events = annotated(&build, &sdf::sdf_path(&build, CORNER));
    let arcs = sdf_arcs(&build);
    icarus::gate(&icarus::judge(&events, &arcs).unwrap()).unwrap();

    // The out4ma pad's first rise, moved to its c2p edge plus the SDF value plus `late_fs`
    let rise = 1e6 * arcs.iter().find(|arc| arc.label == "out4ma c2p -> pad").unwrap().delays[0];
    let moved = |late_fs: f64| {
        let mut events = events.clone();
        let c2p = events.iter().find(|event| event.net == "out4ma_c2p" && event.value == '1').unwrap().time_fs;
        let pad = events.iter_mut().find(|event| event.net == "out4ma_pad" && event.value == '1').unwrap();
        pad.time_fs = (c2p as f64 + rise + late_fs).round() as u64;
        icarus::judge(&events, &arcs).and_then(|timed| icarus::gate(&timed).cloned())
    };
    assert!(moved(900.0).is_ok());
    let error = format!("{:#}", moved(1100.0).unwrap_err());
    assert!(error.contains("out4ma c2p -> pad 01") && error.contains("+1.100 ps"), "{error}");
}

#[test]
fn a_missing_sdf_file_fails() {
    let build = build("icarus-missing");
    std::fs::remove_file(sdf::sdf_path(&build, CORNER)).unwrap();
    let report = build.join("icarus.md");
    let error = format!("{:#}", icarus::run(root(), &build, &[CORNER], &report).unwrap_err());
    assert!(error.contains(&format!("{CORNER}.sdf is missing")), "{error}");
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains(&format!("| {CORNER} |")) && text.contains("not judged"), "{text}");
}

#[test]
fn a_message_of_sdf_annotate_fails() {
    let build = build("icarus-message");
    let file = sdf::sdf_path(&build, CORNER);
    let text = std::fs::read_to_string(&file).unwrap();
    std::fs::write(&file, text.replace("(INSTANCE out4ma)", "(INSTANCE out4mb)")).unwrap();
    let runs = icarus::runs(root(), &build, &[CORNER]).unwrap();
    assert!(runs[0].result.is_ok());
    let error = format!("{:#}", runs[1].result.as_ref().unwrap_err());
    assert!(error.contains("unparsed line") && error.contains("SDF ERROR"), "{error}");
}
