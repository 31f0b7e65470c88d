use std::path::Path;

use anyhow::{Context, Result, bail};

pub(super) fn check_section(file: &Path, section: &str) -> Result<()> {
    let text = std::fs::read_to_string(file).with_context(|| format!("cannot read {}", file.display()))?;
    find_section(&text, section).map(|_| ()).with_context(|| format!("{}", file.display()))
}

/// The `.include` names as written, not resolved against any folder.
pub(super) fn section_includes(file: &Path, section: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(file).with_context(|| format!("cannot read {}", file.display()))?;
    let lines = find_section(&text, section).with_context(|| format!("{}", file.display()))?;
    let mut names = Vec::new();
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [first, name, ..] = words.as_slice()
            && (first.eq_ignore_ascii_case(".include") || first.eq_ignore_ascii_case(".inc"))
        {
            names.push(name.trim_matches(|c| c == '"' || c == '\'').to_string());
        }
    }
    Ok(names)
}

fn find_section<'a>(text: &'a str, section: &str) -> Result<Vec<&'a str>> {
    let mut open = false;
    let mut inside = Vec::new();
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
            return Ok(inside);
        } else if open {
            inside.push(line);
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
        assert_eq!(find_section(text, "mos_tt").unwrap(), [".include \"a.lib\""]);
        assert!(find_section(text, "DIO_SS").unwrap().is_empty());
        assert!(find_section(text, "mos_ss").is_err());
        assert!(find_section(".LIB mos_ff\n.param a = 1\n", "mos_ff").is_err());
    }
}
