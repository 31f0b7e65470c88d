use std::path::Path;
use std::process::{Command, Output};

use wholepad::lock::BuildLock;

mod common;

fn wholepad(project: &Path, verb: &str, pdk_root: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_wholepad"))
        .args([verb, "--jobs", "1", "--pdk-root", pdk_root])
        .current_dir(project)
        .output()
        .unwrap()
}

fn text(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

#[test]
fn a_failed_build_leaves_no_old_library() {
    let project = common::folder("failed-build");
    let old = project.join("build/lib/wholepad_sg13g2_io_typ_1p2V_3p3V_25C.lib");
    std::fs::create_dir_all(old.parent().unwrap()).unwrap();
    std::fs::write(&old, "library (old) { }\n").unwrap();

    // No kit at all
    let output = wholepad(&project, "build", project.join("nokit").to_str().unwrap());
    assert!(!output.status.success());
    assert!(!old.exists(), "{} is still there after a failed build", old.display());

    // The kit, but no grids, so that every cell fails
    std::fs::create_dir_all(old.parent().unwrap()).unwrap();
    std::fs::write(&old, "library (old) { }\n").unwrap();
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder of the kits");
    let output = wholepad(&project, "build", &pdk_root);
    assert!(!output.status.success());
    assert!(text(&output).contains("cannot read grid"), "{}", text(&output));
    assert!(!old.exists(), "{} is still there after a failed build", old.display());
}

#[test]
fn a_second_run_in_one_checkout_is_refused() {
    let project = common::folder("second-run");
    let held = BuildLock::take(&project.join("build"), "build").unwrap();
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder of the kits");
    for verb in ["build", "check", "recipe", "grids"] {
        let output = wholepad(&project, verb, &pdk_root);
        assert!(!output.status.success(), "{verb}");
        let message = text(&output);
        assert!(message.contains("another wholepad run is writing into build"), "{verb}: {message}");
    }
    drop(held);
}
