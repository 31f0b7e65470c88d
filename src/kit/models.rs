use std::path::Path;

use anyhow::{Context, Result, bail};

/// Fails unless `file` defines the section `.LIB section` ... `.ENDL`.
pub(super) fn check_section(file: &Path, section: &str) -> Result<()> {
    let text = std::fs::read_to_string(file).with_context(|| format!("cannot read {}", file.display()))?;
    find_section(&text, section).with_context(|| format!("{}", file.display()))
}

fn find_section(text: &str, section: &str) -> Result<()> {
    let mut open = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };

        // `.lib FILE SECTION` includes a section from elsewhere, so only `.lib` followed by the name alone opens one.
        if first.eq_ignore_ascii_case(".lib") && words.len() == 2 && words[1].eq_ignore_ascii_case(section) {
            open = true;
        } else if open && first.eq_ignore_ascii_case(".endl") {
            if words.len() > 1 && !words[1].eq_ignore_ascii_case(section) {
                bail!("model section {section} is closed by '.ENDL {}'", words[1]);
            }
            return Ok(());
        }
    }

    if open {
        bail!("model section {section} has no .ENDL");
    }
    bail!("no model section {section}");
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sections_are_found_in_any_case() {
        let text = "* corners\n.LIB mos_tt\n.include \"a.lib\"\n.ENDL mos_tt\n.lib dio_ss  \n.endl\n";
        find_section(text, "mos_tt").unwrap();
        find_section(text, "DIO_SS").unwrap();
        assert!(find_section(text, "mos_ss").is_err());
        assert!(find_section(".LIB mos_ff\n.param a = 1\n", "mos_ff").is_err());
    }
}
