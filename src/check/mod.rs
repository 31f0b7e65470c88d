use std::ffi::OsStr;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail};

use crate::char::cells::CHARACTERISED;
use crate::kit::liberty::cell_names;
use crate::pending::{PENDING_FILE, Pending};

pub mod agreement;
pub mod antenna;
pub mod icarus;
pub mod iv_recheck;
pub mod kit_compare;
pub mod mapping;
pub mod pad_load;
pub mod paths;
pub mod pins;
pub mod waveform_ends;

/// The cells of our Liberty file at `corner`. It must hold every characterised cell that
/// the pending list does not leave out there, so that no check passes on a partial library.
pub fn library_cells(liberty: &Path, corner: &str, pending: &Pending) -> Result<Vec<String>> {
    let written = cell_names(liberty)?;
    let missing: Vec<&str> = CHARACTERISED
        .iter()
        .map(|cell| cell.name)
        .filter(|name| !written.iter().any(|held| held == name) && pending.left_out(name, corner).is_none())
        .collect();
    if !missing.is_empty() {
        bail!(
            "{} lacks {}, which {PENDING_FILE} does not leave out at {corner}",
            liberty.display(),
            missing.join(", ")
        );
    }
    Ok(written)
}

/// Runs an OpenSTA script with its inputs in the environment, since sta takes no script
/// arguments, and returns what it printed. Anything on stderr or a failed exit fails.
pub fn opensta(script: &Path, environment: &[(&str, &OsStr)]) -> Result<String> {
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .envs(environment.iter().copied())
        .output()
        .context("cannot start sta")?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr);
    if let Some(line) = stderr.lines().find(|line| !line.trim().is_empty()) {
        bail!("OpenSTA reported {:?}", line.trim());
    }
    if !output.status.success() {
        let last = stdout.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("no message");
        bail!("sta exited with {}: {}", output.status, last.trim());
    }
    Ok(stdout)
}

/// Writes a check's report, then fails naming each miss, so that a failed check leaves its
/// report to read.
pub fn write_report(path: &Path, text: &str, check: &str, misses: &[String]) -> Result<()> {
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
    if !misses.is_empty() {
        bail!("{check}: {}", misses.join("; "));
    }
    Ok(())
}

/// The item whose figure is largest, with a NaN figure counted as the largest of all, so
/// that a figure that could not be formed is never passed over.
pub fn largest<T>(items: &[T], figure: impl Fn(&T) -> f64) -> Option<&T> {
    let key = |item: &T| {
        let value = figure(item);
        if value.is_nan() { f64::INFINITY } else { value }
    };
    items.iter().max_by(|a, b| key(a).total_cmp(&key(b)))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "reports/wholepad_sg13g2_io_typ_1p2V_3p3V_25C.lib";
    const CORNER: &str = "typ_1p2V_3p3V_25C";

    /// The sample library without the cell `name`.
    fn without(name: &str) -> std::path::PathBuf {
        let text = std::fs::read_to_string(SAMPLE).unwrap();
        let start = text.find(&format!("  cell ({name})")).unwrap();
        let end = start + text[start..].find("\n  cell (").unwrap_or(text[start..].rfind("\n}").unwrap()) + 1;
        let folder = std::env::temp_dir().join(format!("wholepad-library-cells-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("without-{name}.lib"));
        std::fs::write(&path, format!("{}{}", &text[..start], &text[end..])).unwrap();
        path
    }

    #[test]
    fn a_library_without_a_characterised_cell_fails_unless_pending_leaves_it_out() {
        let none = Pending::default();
        assert_eq!(library_cells(Path::new(SAMPLE), CORNER, &none).unwrap().len(), CHARACTERISED.len());

        for name in ["sg13g2_IOPadOut4mA", "sg13g2_IOPadInOut30mA"] {
            let path = without(name);
            assert_eq!(cell_names(&path).unwrap().len(), CHARACTERISED.len() - 1, "{name}");
            let error = library_cells(&path, CORNER, &none).unwrap_err().to_string();
            assert!(error.contains(name), "{error}");

            let row = format!("project:left_out:{name}/{CORNER}  misses its arc bound.\n");
            let pending = Pending::parse(&row).unwrap();
            assert_eq!(library_cells(&path, CORNER, &pending).unwrap().len(), CHARACTERISED.len() - 1);

            let elsewhere = Pending::parse(&row.replace(CORNER, "slow_1p08V_3p0V_125C")).unwrap();
            assert!(library_cells(&path, CORNER, &elsewhere).is_err());
        }
        assert!(library_cells(Path::new("reports/absent.lib"), CORNER, &none).is_err());
    }

    #[test]
    fn largest_in_either_order_and_nan_first() {
        assert_eq!(largest(&[1.0, 3.0, 2.0], |value| *value), Some(&3.0));
        assert_eq!(largest(&[3.0, 1.0], |value| *value), Some(&3.0));
        assert!(largest(&[1.0, f64::NAN, 5.0], |value| *value).unwrap().is_nan());
        assert!(largest(&[] as &[f64], |value| *value).is_none());
    }
}
