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
    std::fs::create_dir_all(&folder)?;
    let path = folder.join(REPAIRED_NETLIST);
    std::fs::write(&path, &repair.text).with_context(|| format!("cannot write {}", path.display()))?;
    Ok((std::fs::canonicalize(&path)?, repair))
}

/// `name` tells apart copies of the same cell from other sources.
pub fn prepare(source: &Path, build: &Path, cell: &str, name: Option<&str>) -> Result<Netlist> {
    let text = std::fs::read_to_string(source).with_context(|| format!("cannot read {}", source.display()))?;
    let body = netlist::extract(&text, cell)?;
    let ports = netlist::ports(&text, cell)?;

    let folder = build.join("netlists");
    std::fs::create_dir_all(&folder)?;
    let file = match name {
        Some(name) => format!("{cell}.{name}.spi"),
        None => format!("{cell}.spi"),
    };
    let path = folder.join(file);
    let text = format!("* {cell}, copied by wholepad from {}\n\n{body}", source.display());
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    let path = std::fs::canonicalize(&path)?;
    Ok(Netlist { path, ports })
}
