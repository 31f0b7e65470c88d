// Each test binary uses only part of this module.
#![allow(dead_code)]

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use wholepad::kit::Kit;
use wholepad::spice::measure;
use wholepad::spice::runner::{Deck, Runner};

pub fn kit() -> Kit {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder of the kits"));
    Kit::open(&root, wholepad::kit::KIT).unwrap()
}

/// A fresh folder under the target directory.
pub fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A runner of the wholepad binary under test, building into `build`.
pub fn runner(kit: &Kit, build: PathBuf, jobs: usize) -> Runner {
    Runner::for_kit(kit, &build, PathBuf::from(env!("CARGO_BIN_EXE_wholepad")), jobs).unwrap()
}

/// Runs the deck tests/cases/CASES/DECK by hand with `ngspice -b` in `folder`, beside the
/// whole repaired netlist, and takes its figures.
pub fn by_hand(
    kit: &Kit,
    cases: &str,
    deck: &str,
    folder: &Path,
    repaired: &Path,
    expect: &[&str],
) -> BTreeMap<String, f64> {
    std::fs::create_dir_all(folder).unwrap();
    let source = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(cases).join(deck);
    std::fs::copy(&source, folder.join(deck)).unwrap();
    std::fs::copy(repaired, folder.join(repaired.file_name().unwrap())).unwrap();
    std::fs::copy(&kit.spiceinit, folder.join(".spiceinit")).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder)
        .env("PDK_ROOT", &kit.pdk_root)
        .env("PDK", wholepad::kit::KIT)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice runs");
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{text}");
    let expect: Vec<String> = expect.iter().map(|name| name.to_string()).collect();
    measure::parse(&text, &expect).unwrap()
}

pub fn close(ours: f64, second: f64, tolerance_pct: f64) -> bool {
    (ours - second).abs() <= tolerance_pct / 100.0 * second.abs()
}

/// The deck with one line changed, under its own name. The line must occur exactly once.
pub fn edited(deck: &Deck, suffix: &str, line: &str, replacement: &str) -> Deck {
    assert_eq!(deck.text.matches(line).count(), 1, "{line:?} in {}", deck.name);
    Deck {
        name: format!("{}.{suffix}", deck.name),
        text: deck.text.replace(line, replacement),
        expect: deck.expect.clone(),
    }
}
