use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use wholepad::char::cells::CHARACTERISED;
use wholepad::char::library::{self, Failure};
use wholepad::char::{grid, recipe};
use wholepad::kit::{KIT, Kit};
use wholepad::lock::BuildLock;
use wholepad::pending::{PENDING_FILE, Pending};
use wholepad::views::{liberty, sdf};

mod common;

const EXTRA: &str = "typ_1p2V_3p3V_150C";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder of the kits")
}

fn pending_copy(project: &Path) {
    std::fs::create_dir_all(project.join("signoff")).unwrap();
    std::fs::copy(root().join(PENDING_FILE), project.join(PENDING_FILE)).unwrap();
}

/// A project with the committed grids and pending list.
fn project(name: &str) -> PathBuf {
    let project = common::folder(name);
    pending_copy(&project);
    let grids = project.join("src/grids");
    std::fs::create_dir_all(&grids).unwrap();
    for entry in std::fs::read_dir(root().join("src/grids")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, grids.join(path.file_name().unwrap())).unwrap();
    }
    project
}

/// The installed kit seen through links, with one more io Liberty file: the typical
/// corner made up at 150 C.
fn kit_with_a_hot_corner(name: &str) -> PathBuf {
    let real = PathBuf::from(pdk_root()).join(KIT);
    let fake = common::folder(name).join("pdk");
    let io = fake.join(KIT).join("libs.ref/sg13g2_io");
    std::fs::create_dir_all(io.join("lib")).unwrap();
    std::os::unix::fs::symlink(real.join("libs.tech"), fake.join(KIT).join("libs.tech")).unwrap();
    for folder in ["spice", "lef"] {
        std::os::unix::fs::symlink(real.join("libs.ref/sg13g2_io").join(folder), io.join(folder)).unwrap();
    }
    for entry in std::fs::read_dir(real.join("libs.ref/sg13g2_io/lib")).unwrap() {
        let path = entry.unwrap().path();
        std::os::unix::fs::symlink(&path, io.join("lib").join(path.file_name().unwrap())).unwrap();
    }
    let typical = std::fs::read_to_string(real.join("libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib")).unwrap();
    let hot = typical
        .replace("sg13g2_io_typ_1p2V_3p3V_25C", &format!("sg13g2_io_{EXTRA}"))
        .replace("nom_temperature : 25;", "nom_temperature : 150;")
        .replace("    temperature : 25;", "    temperature : 150;");
    assert_ne!(hot, typical);
    std::fs::write(io.join("lib").join(format!("sg13g2_io_{EXTRA}.lib")), hot).unwrap();
    fake
}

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
    pending_copy(&project);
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

#[test]
fn a_kit_corner_that_is_not_built_fails_before_any_deck_runs() {
    let pdk = kit_with_a_hot_corner("hot-corner-kit");
    let project = project("hot-corner");
    let output = wholepad(&project, "build", pdk.to_str().unwrap());
    let message = text(&output);
    assert!(!output.status.success(), "{message}");
    assert!(message.contains(&format!("project:left_out:*/{EXTRA}")), "{message}");
    assert!(message.contains("no deck was run"), "{message}");
    assert!(!project.join("build/netlists").exists() && !project.join("build/runs").exists());
}

#[test]
fn a_garbled_grid_fails_before_any_deck_runs() {
    let project = project("garbled-grid");
    let cell = CHARACTERISED.iter().find(|cell| cell.name == "sg13g2_IOPadOut4mA").unwrap();
    let path = grid::path(&project, cell, &cell.arcs[0]);
    let grid = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, grid.replacen("index_1", "index_l", 1)).unwrap();

    let output = wholepad(&project, "build", &pdk_root());
    let message = text(&output);
    assert!(!output.status.success(), "{message}");
    assert!(message.contains("src/grids/sg13g2_IOPadOut4mA.c2p-pad.grid: unknown grid line"), "{message}");
    assert!(message.contains("no deck was run"), "{message}");
    assert!(!project.join("build/netlists").exists() && !project.join("build/runs").exists());
}

#[test]
fn a_hot_corner_left_out_by_the_list_passes_the_inputs_and_is_flagged_as_extrapolated() {
    let pdk = kit_with_a_hot_corner("hot-corner-views");
    let kit = Kit::open(&pdk, KIT).unwrap();
    let hot = kit.corner(EXTRA).unwrap();
    assert!(hot.extrapolated);
    assert!(!kit.corner("typ_1p2V_3p3V_25C").unwrap().extrapolated);

    // Left out by the list
    let row = format!("project:left_out:*/{EXTRA}  the corner has no adopted deck recipe.\n");
    let pending = Pending::parse(&row).unwrap();
    let corners = library::check_inputs(&kit, &pending, root()).unwrap();
    assert_eq!(corners.len(), recipe::corners().len());
    assert!(corners.iter().all(|corner| corner.name != EXTRA));
    assert!(library::check_inputs(&kit, &Pending::default(), root()).is_err());

    // Liberty
    let cells: Vec<_> = CHARACTERISED.iter().collect();
    let recipe = recipe::adopted("typ_1p2V_3p3V_25C").unwrap();
    let flag = "The temperature 150 C lies outside -40 to 125 C and is extrapolated.";
    assert!(library::comment(hot, recipe, &cells).iter().any(|line| line == flag));
    let typical = kit.corner("typ_1p2V_3p3V_25C").unwrap();
    assert!(!library::comment(typical, recipe, &cells).iter().any(|line| line.contains("extrapolated")));

    // SDF
    let build = common::folder("hot-corner-views").join("build");
    let sample = root().join("reports/wholepad_sg13g2_io_typ_1p2V_3p3V_25C.lib");
    let liberty_file = library::liberty_path(&build, EXTRA);
    std::fs::create_dir_all(liberty_file.parent().unwrap()).unwrap();
    std::fs::copy(&sample, &liberty_file).unwrap();
    std::fs::copy(&sample, library::liberty_path(&build, "typ_1p2V_3p3V_25C")).unwrap();
    sdf::write_corners(&build, root(), &[hot, typical]).unwrap();
    let hot_sdf = std::fs::read_to_string(sdf::sdf_path(&build, EXTRA)).unwrap();
    assert!(hot_sdf.lines().any(|line| line == format!("// {flag}")), "{hot_sdf}");
    let typical_sdf = std::fs::read_to_string(sdf::sdf_path(&build, "typ_1p2V_3p3V_25C")).unwrap();
    assert!(!typical_sdf.contains("extrapolated"));
}

#[test]
fn staged_libraries_move_into_place_only_when_every_left_out_cell_is_listed() {
    let folder = common::folder("publish");
    let (staging, lib) = (folder.join("staging/lib"), folder.join("lib"));
    let stage = || {
        std::fs::create_dir_all(&staging).unwrap();
        std::fs::write(staging.join("wholepad_sg13g2_io_typ_1p2V_3p3V_25C.lib"), "library (staged) { }\n").unwrap();
    };
    let failure = Failure {
        cell: "sg13g2_IOPadOut4mA".to_string(),
        corner: "typ_1p2V_3p3V_25C".to_string(),
        reason: "ngspice found no subcircuit".to_string(),
    };
    let listed = Pending::parse("project:left_out:sg13g2_IOPadOut4mA/typ_1p2V_3p3V_25C  misses.\n").unwrap();

    // A failure that the list does not name
    stage();
    let error = liberty::publish(&staging, &lib, std::slice::from_ref(&failure), &[], &Pending::default()).unwrap_err();
    assert!(error.to_string().contains(&staging.display().to_string()), "{error}");
    assert!(!lib.exists() && staging.is_dir());

    // A row that names a cell that was built
    let error = liberty::publish(&staging, &lib, &[], &[], &listed).unwrap_err();
    assert!(error.to_string().contains("1 of its left-out rows"), "{error}");
    assert!(!lib.exists());

    // Listed
    liberty::publish(&staging, &lib, &[failure], &[], &listed).unwrap();
    assert!(lib.join("wholepad_sg13g2_io_typ_1p2V_3p3V_25C.lib").is_file() && !staging.exists());

    // Nothing staged
    assert!(liberty::publish(&staging, &lib, &[], &[], &Pending::default()).is_err());
}
