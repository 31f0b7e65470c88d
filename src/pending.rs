use std::path::Path;

use anyhow::{Context, Result, bail};

pub const PENDING_FILE: &str = "signoff/pending";

/// The key prefix of a row that leaves a cell out of a corner's Liberty file. Its item is
/// CELL/CORNER, and either part may be `*`.
const LEFT_OUT: &str = "project:left_out:";

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Pending {
    pub rows: Vec<Row>,
}

impl Pending {
    pub fn read(path: &Path) -> Result<Pending> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Pending::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    /// One row a line, its key and then its reason after white space. Blank lines are allowed.
    pub fn parse(text: &str) -> Result<Pending> {
        let mut rows = Vec::new();
        for (number, line) in text.lines().enumerate() {
            if line.trim().is_empty() {
                continue;
            }
            let Some((key, reason)) = line.split_once(char::is_whitespace) else {
                bail!("line {} has a key and no reason: {line:?}", number + 1);
            };
            let reason = reason.trim();
            if key.split(':').count() < 2 || reason.is_empty() {
                bail!("line {} is not a row of a key and a reason: {line:?}", number + 1);
            }
            if let Some(item) = key.strip_prefix(LEFT_OUT) {
                let parts: Vec<&str> = item.split('/').collect();
                if parts.len() != 2 || parts.iter().any(|part| part.is_empty()) {
                    bail!("line {}: a left-out row names CELL/CORNER, not {item:?}", number + 1);
                }
            }
            rows.push(Row { key: key.to_string(), reason: reason.to_string() });
        }
        Ok(Pending { rows })
    }

    /// The row that leaves `cell` out of the Liberty file of `corner`, if there is one.
    pub fn left_out(&self, cell: &str, corner: &str) -> Option<&Row> {
        self.rows.iter().find(|row| {
            let Some(item) = row.key.strip_prefix(LEFT_OUT) else { return false };
            let (named_cell, named_corner) = item.split_once('/').unwrap_or((item, ""));
            matches(named_cell, cell) && matches(named_corner, corner)
        })
    }

    /// The row that leaves the whole corner unbuilt.
    pub fn corner_left_out(&self, corner: &str) -> Option<&Row> {
        self.rows.iter().find(|row| row.key == format!("{LEFT_OUT}*/{corner}"))
    }

    /// Left-out rows that name none of `left_out`, which lists cell and corner pairs.
    pub fn stale<'a>(&'a self, left_out: &[(String, String)], unbuilt: &[String]) -> Vec<&'a Row> {
        self.rows
            .iter()
            .filter(|row| row.key.starts_with(LEFT_OUT))
            .filter(|row| {
                let covers_pair = left_out
                    .iter()
                    .any(|(cell, corner)| self.left_out(cell, corner).is_some_and(|found| std::ptr::eq(found, *row)));
                let covers_corner = unbuilt
                    .iter()
                    .any(|corner| self.corner_left_out(corner).is_some_and(|found| std::ptr::eq(found, *row)));
                !covers_pair && !covers_corner
            })
            .collect()
    }
}

fn matches(pattern: &str, name: &str) -> bool {
    pattern == "*" || pattern == name
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "wholepad:logic:sg13g2_IOPadTriOut16mA/*/liberty/pad tool: a weak pull.\n\
                        \n\
                        project:left_out:sg13g2_IOPadOut4mA/slow_1p08V_3p0V_125C  misses by 12%.\n\
                        project:left_out:*/typ_1p2V_3p3V_150C  the corner is not characterised.\n";

    #[test]
    fn reads_rows_and_finds_left_out_cells() {
        let pending = Pending::parse(TEXT).unwrap();
        assert_eq!(pending.rows.len(), 3);
        assert_eq!(pending.rows[0].reason, "tool: a weak pull.");
        assert!(pending.left_out("sg13g2_IOPadOut4mA", "slow_1p08V_3p0V_125C").is_some());
        assert!(pending.left_out("sg13g2_IOPadOut4mA", "typ_1p2V_3p3V_25C").is_none());
        assert!(pending.left_out("sg13g2_IOPadOut16mA", "slow_1p08V_3p0V_125C").is_none());
        assert!(pending.left_out("sg13g2_IOPadIn", "typ_1p2V_3p3V_150C").is_some());
        assert!(pending.corner_left_out("typ_1p2V_3p3V_150C").is_some());
        assert!(pending.corner_left_out("slow_1p08V_3p0V_125C").is_none());
    }

    #[test]
    fn a_row_that_leaves_nothing_out_is_stale() {
        let pending = Pending::parse(TEXT).unwrap();
        let pair = vec![("sg13g2_IOPadOut4mA".to_string(), "slow_1p08V_3p0V_125C".to_string())];
        let corner = vec!["typ_1p2V_3p3V_150C".to_string()];
        assert!(pending.stale(&pair, &corner).is_empty());

        let stale: Vec<&str> = pending.stale(&[], &corner).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(stale, ["project:left_out:sg13g2_IOPadOut4mA/slow_1p08V_3p0V_125C"]);
        let stale: Vec<&str> = pending.stale(&pair, &[]).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(stale, ["project:left_out:*/typ_1p2V_3p3V_150C"]);
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(Pending::parse("project:left_out:sg13g2_IOPadIn\n").is_err());
        assert!(Pending::parse("project:left_out:sg13g2_IOPadIn  no corner named\n").is_err());
        assert!(Pending::parse("nokey  a reason\n").is_err());
        assert!(Pending::parse("project:power   \n").is_err());
        assert!(Pending::read(Path::new("tests/cases/absent/pending")).is_err());
    }

    #[test]
    fn the_project_list_reads() {
        Pending::read(Path::new(PENDING_FILE)).unwrap();
    }
}
