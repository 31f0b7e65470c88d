use std::path::{Path, PathBuf};

use anyhow::{Context, Result};

use crate::kit::{Kit, netlist};

/// A cell's own subcircuits, copied out of the kit netlist for its decks to include.
#[derive(Clone, Debug)]
pub struct Netlist {
    pub path: PathBuf,
    pub ports: Vec<String>,
}

pub fn prepare(kit: &Kit, build: &Path, cell: &str) -> Result<Netlist> {
    let source = std::fs::read_to_string(&kit.io_netlist)
        .with_context(|| format!("cannot read {}", kit.io_netlist.display()))?;
    let body = netlist::extract(&source, cell)?;
    let ports = netlist::ports(&source, cell)?;

    let folder = build.join("netlists");
    std::fs::create_dir_all(&folder)?;
    let path = folder.join(format!("{cell}.spi"));
    let text = format!("* {cell}, copied by wholepad from {}\n\n{body}", kit.io_netlist.display());
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    let path = std::fs::canonicalize(&path)?;
    Ok(Netlist { path, ports })
}
