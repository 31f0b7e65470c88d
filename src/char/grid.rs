use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::cells::{self, ArcSpec, CellSpec};
use super::decks::ArcFigures;
use super::driver_waveform::DRIVER;
use crate::table::Table;

/// Input transitions in ns and loads in pF.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

impl Grid {
    pub fn parse(text: &str) -> Result<Grid> {
        let mut index_1 = None;
        let mut index_2 = None;
        for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('#')) {
            let mut words = line.split_whitespace();
            let key = words.next().unwrap();
            let values = words
                .map(|word| word.parse::<f64>().with_context(|| format!("unreadable index value {word:?}")))
                .collect::<Result<Vec<f64>>>()?;
            let slot = match key {
                "index_1" => &mut index_1,
                "index_2" => &mut index_2,
                other => bail!("unknown grid line {other:?}"),
            };
            if slot.replace(values).is_some() {
                bail!("{key} is given twice");
            }
        }
        let (Some(index_1), Some(index_2)) = (index_1, index_2) else {
            bail!("a grid needs both index_1 and index_2");
        };
        for (name, index) in [("index_1", &index_1), ("index_2", &index_2)] {
            if index.len() < 2 {
                bail!("{name} needs at least two values");
            }
            if index.windows(2).any(|pair| !(pair[1] > pair[0])) || index.iter().any(|value| !(*value > 0.0)) {
                bail!("{name} must be positive and strictly increasing");
            }
        }
        Ok(Grid { index_1, index_2 })
    }

    pub fn fastest(&self) -> (f64, f64) {
        (self.index_1[0], self.index_2[0])
    }

    pub fn slowest(&self) -> (f64, f64) {
        (*self.index_1.last().unwrap(), *self.index_2.last().unwrap())
    }

    /// Row by row, in the order a table holds its values.
    pub fn points(&self) -> Vec<(f64, f64)> {
        self.index_1.iter().flat_map(|&slew| self.index_2.iter().map(move |&load| (slew, load))).collect()
    }

    /// `figures` must come in the order of `points()`.
    pub fn tabulate(&self, figures: &[ArcFigures], pick: fn(&ArcFigures) -> f64) -> Result<Table> {
        if figures.len() != self.index_1.len() * self.index_2.len() {
            bail!("{} runs for a {}x{} grid", figures.len(), self.index_1.len(), self.index_2.len());
        }
        let rows = figures.chunks(self.index_2.len()).map(|row| row.iter().map(pick).collect()).collect();
        Table::new(self.index_1.clone(), self.index_2.clone(), rows)
    }

    /// A table of figures that do not depend on the load, one a transition, each repeated
    /// across the load index.
    pub fn tabulate_transitions(&self, figures: &[ArcFigures], pick: fn(&ArcFigures) -> f64) -> Result<Table> {
        if figures.len() != self.index_1.len() {
            bail!("{} runs for {} transitions", figures.len(), self.index_1.len());
        }
        let rows = figures.iter().map(|figures| vec![pick(figures); self.index_2.len()]).collect();
        Table::new(self.index_1.clone(), self.index_2.clone(), rows)
    }

    pub fn text(&self, comment: &str) -> String {
        let join = |values: &[f64]| values.iter().map(|value| format!("{value}")).collect::<Vec<_>>().join(" ");
        format!("# {comment}\nindex_1 {}\nindex_2 {}\n", join(&self.index_1), join(&self.index_2))
    }
}

pub fn path(root: &Path, cell: &CellSpec, arc: &ArcSpec) -> PathBuf {
    root.join("src/grids").join(format!("{}.{}-{}.grid", cell.name, arc.input, arc.output))
}

pub fn read(root: &Path, cell: &CellSpec, arc: &ArcSpec) -> Result<Grid> {
    let file = path(root, cell, arc);
    let text = std::fs::read_to_string(&file).with_context(|| format!("cannot read grid {}", file.display()))?;
    Grid::parse(&text).with_context(|| format!("in {}", file.display()))
}

/// The pin's charge is measured at the first transition and the last load of the arc
/// that starts at it, or at the transition its charge states where no arc starts.
pub fn charge_point(root: &Path, cell: &CellSpec, pin: &str) -> Result<(f64, f64)> {
    let stated = cell.pin(pin).charge.as_ref().and_then(|charge| charge.slew);
    match (cell.arcs.iter().find(|arc| arc.input == pin), stated) {
        (Some(arc), None) => {
            let grid = read(root, cell, arc)?;
            Ok((grid.index_1[0], *grid.index_2.last().unwrap()))
        }
        (None, Some(slew)) => Ok((slew, 0.0)),
        (Some(_), Some(_)) => bail!("{} {pin} starts an arc and also states its charge's transition", cell.name),
        (None, None) => bail!("{} {pin} starts no arc and states no transition for its charge", cell.name),
    }
}

/// The driver whose pad edge drives every arc from a pad, with the first transition and
/// the last load of its grid, at which that edge is measured.
pub fn waveform_point(root: &Path) -> Result<(&'static CellSpec, (f64, f64))> {
    let cell = cells::characterised(DRIVER).ok_or_else(|| anyhow!("{DRIVER} is not characterised"))?;
    let arc = cell.driving_arc().ok_or_else(|| anyhow!("{} has no c2p to pad arc", cell.name))?;
    let grid = read(root, cell, arc)?;
    Ok((cell, (grid.index_1[0], *grid.index_2.last().unwrap())))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_a_grid() {
        let grid = Grid::parse("# kit index\nindex_1 0.02 0.1 2.5\nindex_2 1 10\n").unwrap();
        assert_eq!(grid.index_1, vec![0.02, 0.1, 2.5]);
        assert_eq!(grid.index_2, vec![1.0, 10.0]);
        assert_eq!(Grid::parse(&grid.text("again")).unwrap(), grid);
    }

    #[test]
    fn tabulates_row_by_row() {
        let grid = Grid { index_1: vec![0.1, 0.5], index_2: vec![1.0, 2.0, 4.0] };
        assert_eq!(grid.points(), [(0.1, 1.0), (0.1, 2.0), (0.1, 4.0), (0.5, 1.0), (0.5, 2.0), (0.5, 4.0)]);
        let figures: Vec<ArcFigures> = grid
            .points()
            .iter()
            .map(|&(slew, load)| ArcFigures { delay: slew + load, transition: slew * load, last_crossing: 0.0 })
            .collect();
        let delay = grid.tabulate(&figures, |figures| figures.delay).unwrap();
        assert_eq!(delay.values, [[1.1, 2.1, 4.1], [1.5, 2.5, 4.5]]);
        let transition = grid.tabulate(&figures, |figures| figures.transition).unwrap();
        assert_eq!(transition.values[1][2], 2.0);
        assert!(grid.tabulate(&figures[1..], |figures| figures.delay).is_err());

        let alone = grid.tabulate_transitions(&figures[..2], |figures| figures.delay).unwrap();
        assert_eq!(alone.values, [[1.1, 1.1, 1.1], [2.1, 2.1, 2.1]]);
        assert!(grid.tabulate_transitions(&figures[..3], |figures| figures.delay).is_err());
    }

    #[test]
    fn garbled_grids_fail() {
        assert!(Grid::parse("index_1 0.02 0.1\n").is_err());
        assert!(Grid::parse("index_1 0.02 0.1\nindex_2 1 1\n").is_err());
        assert!(Grid::parse("index_1 0.1 0.02\nindex_2 1 2\n").is_err());
        assert!(Grid::parse("index_1 0.02 x\nindex_2 1 2\n").is_err());
        assert!(Grid::parse("index_1 0.02 0.1\nindex_2 1 2\nindex_2 1 2\n").is_err());
        assert!(Grid::parse("index_1 0.02\nindex_2 1 2\n").is_err());
    }
}
