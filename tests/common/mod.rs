// Each test binary uses only part of this module.
#![allow(dead_code)]

use std::path::{Path, PathBuf};

use wholepad::kit::Kit;
use wholepad::spice::runner::Runner;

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
