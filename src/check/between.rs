use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::char::cells::CellSpec;
use crate::char::decks::{ArcFigures, Edge};
use crate::char::grid;
use crate::char::library::{Built, Plan, liberty_path};
use crate::char::settle::{ARC_BOUND_NS, ARC_BOUND_PCT};
use crate::kit::Corner;
use crate::kit::liberty::{KitTable, read_tables};
use crate::table::Table;
use crate::views::liberty::number;

/// One figure of a fresh run between grid points against the written table.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub corner: String,
    pub cell: String,
    pub kind: &'static str,
    pub slew: f64,
    pub load: f64,
    pub measured: f64,
    pub table: f64,
}

impl Sample {
    /// The error as a share of the arc bound, where 1 lies on it.
    pub fn share(&self) -> f64 {
        let bound = (ARC_BOUND_PCT / 100.0 * self.measured.abs()).max(ARC_BOUND_NS);
        (self.table - self.measured).abs() / bound
    }
}

/// The centres of the first, middle and last cells of a grid.
pub fn points(index_1: &[f64], index_2: &[f64]) -> Result<Vec<(f64, f64)>> {
    if index_1.len() < 2 || index_2.len() < 2 {
        bail!("a grid needs two values each way");
    }
    let centre = |index: &[f64], at: usize| 0.5 * (index[at] + index[at + 1]);
    let last_1 = index_1.len() - 2;
    let last_2 = index_2.len() - 2;
    let mut list = vec![
        (centre(index_1, 0), centre(index_2, 0)),
        (centre(index_1, last_1 / 2), centre(index_2, last_2 / 2)),
        (centre(index_1, last_1), centre(index_2, last_2)),
    ];
    list.dedup();
    Ok(list)
}

/// The worst sample, which must lie within the arc bound.
pub fn gate(samples: &[Sample]) -> Result<&Sample> {
    let Some(worst) = samples.iter().max_by(|a, b| a.share().total_cmp(&b.share())) else {
        bail!("no sample to judge");
    };
    if !worst.share().is_finite() || worst.share() > 1.0 {
        bail!(
            "{} {} at {} ns, {} pF: the table gives {} ns, ngspice {} ns, past {}% or {} ps",
            worst.cell,
            worst.kind,
            worst.slew,
            worst.load,
            worst.table,
            worst.measured,
            ARC_BOUND_PCT,
            ARC_BOUND_NS * 1000.0
        );
    }
    Ok(worst)
}

fn table<'a>(tables: &'a [KitTable], cell: &str, input: &str, output: &str, kind: &str) -> Result<&'a Table> {
    tables
        .iter()
        .find(|table| table.cell == cell && table.related_pin == input && table.pin == output && table.kind == kind)
        .map(|table| &table.table)
        .with_context(|| format!("the written library has no {cell} {input}->{output} {kind} table"))
}

/// Runs each built arc at three points between its grid values and compares the runs
/// with the written tables.
pub fn run(plan: &Plan, built: &[(&Corner, Vec<&'static CellSpec>)], report: &Path) -> Result<()> {
    let mut samples = Vec::new();
    for (corner, cells) in built {
        let path = liberty_path(plan.build, &corner.name);
        let names: Vec<&str> = cells.iter().map(|cell| cell.name).collect();
        let tables = read_tables(&path, &names)?;
        for cell in cells {
            let netlist = &plan.netlists[cell.name];
            for (index, arc) in cell.arcs.iter().enumerate() {
                let grid = grid::read(plan.root, cell, arc)?;
                let between = points(&grid.index_1, &grid.index_2)?;
                for edge in [Edge::Rise, Edge::Fall] {
                    let mut stats = Built::new(&corner.name);
                    let last_crossing = plan.window(corner, cell, index, edge, &grid, netlist, &mut stats)?;
                    let figures = plan.points(
                        corner,
                        cell,
                        index,
                        edge,
                        &between,
                        last_crossing,
                        "recheck",
                        netlist,
                        &mut stats,
                    )?;
                    let kinds: [(&'static str, fn(&ArcFigures) -> f64); 2] = match edge {
                        Edge::Rise => [("cell_rise", |f| f.delay), ("rise_transition", |f| f.transition)],
                        Edge::Fall => [("cell_fall", |f| f.delay), ("fall_transition", |f| f.transition)],
                    };
                    for ((slew, load), figure) in between.iter().zip(&figures) {
                        for (kind, pick) in kinds {
                            let written = table(&tables, cell.name, arc.input, arc.output, kind)?;
                            samples.push(Sample {
                                corner: corner.name.clone(),
                                cell: cell.name.to_string(),
                                kind,
                                slew: *slew,
                                load: *load,
                                measured: pick(figure),
                                table: written.lookup(*slew, *load),
                            });
                        }
                    }
                }
            }
        }
    }

    let mut text = String::new();
    writeln!(text, "# Between-point recheck\n")?;
    writeln!(
        text,
        "This report is generated by `cargo run --release -- check` (src/check/between.rs). Do not edit it by hand.\n"
    )?;
    writeln!(
        text,
        "signoff's arcs check cannot run every deck of the library (signoff/pending names them), so we run each \
         built arc afresh at the centres of the first, middle and last cells of its grid and compare the runs with \
         the written tables. The runs use our own decks and recipe, so this checks the tables and their \
         interpolation, not a second deck. Each figure must lie within {ARC_BOUND_PCT}% or {} ps of the run.\n",
        ARC_BOUND_NS * 1000.0
    )?;
    writeln!(text, "| corner | cell | table | slew (ns) | load (pF) | ngspice (ns) | table (ns) | share of bound |")?;
    writeln!(text, "|---|---|---|---:|---:|---:|---:|---:|")?;
    for sample in &samples {
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.5} | {:.5} | {:.2} |",
            sample.corner,
            sample.cell,
            sample.kind,
            number(sample.slew),
            number(sample.load),
            sample.measured,
            sample.table,
            sample.share()
        )?;
    }
    let verdict = gate(&samples);
    match &verdict {
        Ok(worst) => writeln!(text, "\nThe worst figure uses {:.2} of the bound. PASS.", worst.share())?,
        Err(error) => writeln!(text, "\nFAIL: {error}")?,
    }
    std::fs::write(report, text)?;
    verdict.map(|_| ())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(measured: f64, table: f64) -> Sample {
        Sample {
            corner: "typ".to_string(),
            cell: "cell".to_string(),
            kind: "cell_rise",
            slew: 0.1,
            load: 1.0,
            measured,
            table,
        }
    }

    #[test]
    fn bound_is_five_percent_or_two_ps() {
        assert!(gate(&[sample(1.0, 1.0499)]).is_ok());
        assert!(gate(&[sample(1.0, 1.0501)]).is_err());
        assert!(gate(&[sample(1.0, 0.9499)]).is_err());
        assert!(gate(&[sample(0.01, 0.0119)]).is_ok());
        assert!(gate(&[sample(0.01, 0.01201)]).is_err());
        assert!(gate(&[sample(-0.5, -0.524)]).is_ok());
        assert!(gate(&[sample(-0.5, -0.526)]).is_err());
    }

    #[test]
    fn picks_the_worst_in_either_order() {
        let small = sample(1.0, 1.01);
        let large = sample(2.0, 2.11);
        assert_eq!(
            gate(&[small.clone(), large.clone()]).unwrap_err().to_string(),
            gate(&[large.clone(), small.clone()]).unwrap_err().to_string()
        );
        let fine = sample(2.0, 2.04);
        assert_eq!(gate(&[small.clone(), fine.clone()]).unwrap(), &fine);
        assert_eq!(gate(&[fine.clone(), small]).unwrap(), &fine);
    }

    #[test]
    fn nothing_or_garbage_fails() {
        assert!(gate(&[]).is_err());
        assert!(gate(&[sample(1.0, f64::NAN)]).is_err());
        assert!(points(&[0.1], &[1.0, 2.0]).is_err());
    }

    #[test]
    fn points_lie_between_grid_values() {
        let list = points(&[0.1, 0.3, 0.7, 1.5], &[1.0, 3.0, 7.0]).unwrap();
        assert_eq!(list, vec![(0.2, 2.0), (0.5, 2.0), (1.1, 5.0)]);
    }
}
