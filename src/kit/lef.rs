use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, anyhow};
use lef21::LefLibrary;

/// MACRO SIZE width times height in square micrometres.
pub fn area(lef: &Path, cell: &str) -> Result<f64> {
    let library = read(lef)?;
    let found = library
        .macros
        .iter()
        .find(|found| found.name == cell)
        .ok_or_else(|| anyhow!("{}: no MACRO {cell}", lef.display()))?;
    let (width, height) = found.size.ok_or_else(|| anyhow!("{}: MACRO {cell} has no SIZE", lef.display()))?;
    let width = f64::try_from(width).with_context(|| format!("{}: MACRO {cell} width", lef.display()))?;
    let height = f64::try_from(height).with_context(|| format!("{}: MACRO {cell} height", lef.display()))?;
    Ok(width * height)
}

fn read(lef: &Path) -> Result<LefLibrary> {
    let mut text = std::fs::read_to_string(lef).with_context(|| format!("cannot read {}", lef.display()))?;

    // The kit's LEF ends without END LIBRARY, which the LEF syntax leaves optional but lef21 requires.
    // lef21 reads only from a path, so we hand it a temporary copy with the line added.
    if !ends_library(&text) {
        text.push_str("\nEND LIBRARY\n");
    }
    static COPIES: AtomicUsize = AtomicUsize::new(0);
    let copy = std::env::temp_dir().join(format!(
        "wholepad-{}-{}.lef",
        std::process::id(),
        COPIES.fetch_add(1, Ordering::Relaxed)
    ));
    std::fs::write(&copy, &text).with_context(|| format!("cannot write {}", copy.display()))?;
    let parsed = LefLibrary::open(&copy);
    std::fs::remove_file(&copy).with_context(|| format!("cannot remove {}", copy.display()))?;
    parsed.map_err(|error| anyhow!("{}: lef21 cannot read it: {error:?}", lef.display()))
}

fn ends_library(text: &str) -> bool {
    let last = text.lines().map(str::trim).rfind(|line| !line.is_empty() && !line.starts_with('#'));
    last.is_some_and(|line| line.split_whitespace().map(str::to_uppercase).eq(["END", "LIBRARY"]))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pad_area_from_the_kit_lef() {
        let lef = super::super::tests::pdk_root().join(crate::kit::KIT).join("libs.ref/sg13g2_io/lef/sg13g2_io.lef");
        assert_eq!(area(&lef, "sg13g2_IOPadIn").unwrap(), 80.0 * 180.0);
        assert_eq!(area(&lef, "sg13g2_Filler200").unwrap(), 1.0 * 180.0);
        let error = area(&lef, "sg13g2_IOPadOut8mA").unwrap_err().to_string();
        assert!(error.contains("sg13g2_io.lef") && error.contains("sg13g2_IOPadOut8mA"), "{error}");
    }

    #[test]
    fn end_library_is_recognised() {
        assert!(ends_library("MACRO a\nEND a\nEND LIBRARY\n\n# done\n"));
        assert!(!ends_library("MACRO a\nEND a\n"));
    }
}
