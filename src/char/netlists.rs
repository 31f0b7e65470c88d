use std::path::{Path, PathBuf};

use anyhow::{Context, Result};

use crate::kit::repair::{self, REPAIRED_NETLIST, Repair};
use crate::kit::{Kit, netlist};

/// A cell's subcircuits, copied out of a whole netlist for its decks to include.
#[derive(Clone, Debug)]
pub struct Netlist {
    pub path: PathBuf,
    pub ports: Vec<String>,
}

pub fn write_repaired(kit: &Kit, build: &Path) -> Result<(PathBuf, Repair)> {
    let repair = repair::repair(kit)?;
    let folder = build.join("netlists");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let path = folder.join(REPAIRED_NETLIST);
    std::fs::write(&path, &repair.text).with_context(|| format!("cannot write {}", path.display()))?;
    let path = std::fs::canonicalize(&path).with_context(|| format!("cannot find {}", path.display()))?;
    Ok((path, repair))
}

/// `name` tells apart copies of the same cell from other sources.
pub fn prepare(source: &Path, build: &Path, cell: &str, name: Option<&str>) -> Result<Netlist> {
    let text = std::fs::read_to_string(source).with_context(|| format!("cannot read {}", source.display()))?;
    let body = netlist::extract(&text, cell)?;
    let ports = netlist::ports(&text, cell)?;

    let folder = build.join("netlists");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let file = match name {
        Some(name) => format!("{cell}.{name}.spi"),
        None => format!("{cell}.spi"),
    };
    let path = folder.join(file);
    // The file name alone keeps the copy, and so every cache key that hashes it, the same
    // in any copy of the project.
    let from = source.file_name().map(|name| name.to_string_lossy()).unwrap_or_default();
    let text = format!("* {cell}, copied by wholepad from {from}\n\n{body}");
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    let path = std::fs::canonicalize(&path).with_context(|| format!("cannot find {}", path.display()))?;
    Ok(Netlist { path, ports })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn copies_are_the_same_in_any_copy_of_the_project() {
        let root = std::env::temp_dir().join(format!("wholepad-netlists-{}", std::process::id()));
        let text = ".subckt inner a b\nR1 a b 1k\n.ends\n.subckt cell a b\nX1 a b inner\n.ends\n";
        let mut copies = Vec::new();
        for project in ["first", "second"] {
            let build = root.join(project).join("build");
            std::fs::create_dir_all(build.join("netlists")).unwrap();
            let source = build.join("netlists/whole.spi");
            std::fs::write(&source, text).unwrap();
            let netlist = prepare(&source, &build, "cell", None).unwrap();
            copies.push(std::fs::read_to_string(netlist.path).unwrap());
        }
        assert_eq!(copies[0], copies[1]);
        assert!(!copies[0].contains(&root.display().to_string()), "{}", copies[0]);
        std::fs::remove_dir_all(root).unwrap();
    }

    #[test]
    fn a_netlist_folder_that_cannot_be_made_fails_naming_its_path() {
        let build = std::env::temp_dir().join(format!("wholepad-netlists-blocked-{}", std::process::id()));
        std::fs::create_dir_all(&build).unwrap();
        let source = build.join("whole.spi");
        std::fs::write(&source, ".subckt cell a b\nR1 a b 1k\n.ends\n").unwrap();

        // A regular file where the netlist folder goes
        let folder = build.join("netlists");
        std::fs::write(&folder, "not a folder\n").unwrap();
        let error = format!("{:#}", prepare(&source, &build, "cell", None).unwrap_err());
        assert!(error.contains(&folder.display().to_string()), "{error}");
        std::fs::remove_dir_all(build).unwrap();
    }
}
