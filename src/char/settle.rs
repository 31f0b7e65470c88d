use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Result, bail};

use super::cells::{CellSpec, TimingType};
use super::decks::Edge;
use super::grid::{self, Grid};
use super::library::{Built, Plan};
use crate::kit::Corner;
use crate::limits::ArcBound;

/// Each round but the last adds midpoints where interpolation missed. Misses in the last
/// round fail the settling.
pub const ROUNDS: usize = 4;

/// Rounded to 1e-6 so that the grid files stay readable.
fn midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| (0.5 * (pair[0] + pair[1]) * 1e6).round() / 1e6).collect()
}

fn insert(index: &mut Vec<f64>, values: &[f64]) {
    index.extend_from_slice(values);
    index.sort_by(f64::total_cmp);
    index.dedup();
}

pub struct Settled {
    pub grid: Grid,
    pub between_runs: usize,
    pub converged: bool,
    /// Between points that still missed in the last round.
    pub misses: usize,
    pub added_1: Vec<f64>,
    pub added_2: Vec<f64>,
}

/// We settle to `half`, half the arc bound, and leave the other half for the differences
/// between our decks and signoff's.
pub fn arc(plan: &Plan, half: ArcBound, corners: &[&Corner], cell: &'static CellSpec, arc: usize) -> Result<Settled> {
    let netlist = &plan.netlists[cell.name];
    let mut grid = grid::read(plan.root, cell, &cell.arcs[arc])?;
    let mut between_runs = 0;
    let (mut added_1, mut added_2) = (Vec::new(), Vec::new());
    let mut converged = false;
    let mut missed_points = 0;

    for round in 0..ROUNDS {
        let (mut wanted_1, mut wanted_2) = (Vec::new(), Vec::new());
        missed_points = 0;
        let mids_1 = midpoints(&grid.index_1);
        let mids_2 = midpoints(&grid.index_2);
        for corner in corners {
            for edge in [Edge::Rise, Edge::Fall] {
                let mut built = Built::new(&corner.name);
                let last_crossing = plan.window(corner, cell, arc, edge, &grid, netlist, &mut built)?;
                let figures =
                    plan.points(corner, cell, arc, edge, &grid.points(), last_crossing, "arcs", netlist, &mut built)?;
                let tables = [
                    grid.tabulate(&figures, |figures| figures.delay)?,
                    grid.tabulate(&figures, |figures| figures.transition)?,
                ];

                // Midpoints along each axis, then the centres
                let mut between = Vec::new();
                for (i, &slew) in mids_1.iter().enumerate() {
                    for &load in &grid.index_2 {
                        between.push((slew, load, Some(i), None));
                    }
                }
                for &slew in &grid.index_1 {
                    for (j, &load) in mids_2.iter().enumerate() {
                        between.push((slew, load, None, Some(j)));
                    }
                }
                for (i, &slew) in mids_1.iter().enumerate() {
                    for (j, &load) in mids_2.iter().enumerate() {
                        between.push((slew, load, Some(i), Some(j)));
                    }
                }
                let points: Vec<(f64, f64)> = between.iter().map(|point| (point.0, point.1)).collect();
                let measured =
                    plan.points(corner, cell, arc, edge, &points, last_crossing, "between", netlist, &mut built)?;
                between_runs += points.len();

                for ((slew, load, interval_1, interval_2), figures) in between.iter().zip(&measured) {
                    let missed = tables
                        .iter()
                        .zip([figures.delay, figures.transition])
                        .any(|(table, value)| half.misses(value, table.lookup(*slew, *load)));
                    if !missed {
                        continue;
                    }
                    missed_points += 1;
                    if let Some(i) = interval_1 {
                        wanted_1.push(mids_1[*i]);
                    }
                    if let Some(j) = interval_2 {
                        wanted_2.push(mids_2[*j]);
                    }
                }
            }
        }
        match verdict(round, missed_points) {
            Verdict::Settled => {
                converged = true;
                break;
            }
            Verdict::Failed => break,
            Verdict::Again => {}
        }
        insert(&mut grid.index_1, &wanted_1);
        insert(&mut grid.index_2, &wanted_2);
        insert(&mut added_1, &wanted_1);
        insert(&mut added_2, &wanted_2);
    }
    Ok(Settled { grid, between_runs, converged, misses: missed_points, added_1, added_2 })
}

#[derive(Debug, PartialEq)]
enum Verdict {
    Settled,
    Again,
    Failed,
}

fn verdict(round: usize, missed_points: usize) -> Verdict {
    if missed_points == 0 {
        Verdict::Settled
    } else if round + 1 < ROUNDS {
        Verdict::Again
    } else {
        Verdict::Failed
    }
}

pub fn all(
    plan: &Plan,
    bound: ArcBound,
    cells: &[(&'static CellSpec, Vec<&Corner>)],
    command: &str,
    report: &Path,
) -> Result<()> {
    let half = bound.half();
    let mut text = String::new();
    writeln!(text, "# Grid settling\n")?;
    writeln!(text, "This report is generated by `{command}` (src/char/settle.rs). Do not edit it by hand.\n")?;
    writeln!(
        text,
        "Each grid starts from the kit's index values. In each of at most {ROUNDS} rounds we run the arc at the \
         midpoints between grid values, along each axis and at the centre of each interval, at every corner \
         where the cell is built, both edges. Where bilinear interpolation of the grid runs misses a between run \
         by more than {}% or {} ps, half the arc bound, the midpoint joins the grid at every corner. Misses in the last round fail the settling and leave the \
         grid file as it was.\n",
        half.pct,
        half.ns * 1000.0
    )?;
    writeln!(
        text,
        "| arc | corners | between-point runs | added transitions (ns) | added loads (pF) | index_1 | index_2 | last round within half the bound |"
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    let mut total = 0;
    let mut unsettled = Vec::new();
    for (cell, corners) in cells {
        // A disable arc shares its grid with the enable arc of the same pins, which settles it.
        for (index, spec) in
            cell.arcs.iter().enumerate().filter(|(_, arc)| arc.timing_type != TimingType::ThreeStateDisable)
        {
            let settled = arc(plan, half, corners, cell, index)?;
            total += settled.between_runs;
            let list = |values: &[f64]| {
                if values.is_empty() {
                    "none".to_string()
                } else {
                    values.iter().map(|value| format!("{value}")).collect::<Vec<_>>().join(", ")
                }
            };
            writeln!(
                text,
                "| {} {}->{} | {} | {} | {} | {} | {} | {} | {} |",
                cell.name,
                spec.input,
                spec.output,
                corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", "),
                settled.between_runs,
                list(&settled.added_1),
                list(&settled.added_2),
                settled.grid.index_1.len(),
                settled.grid.index_2.len(),
                if settled.converged {
                    "yes".to_string()
                } else {
                    format!("no, {} between points still miss", settled.misses)
                }
            )?;
            if !settled.converged {
                unsettled.push(format!("{} {}->{} ({} misses)", cell.name, spec.input, spec.output, settled.misses));
                continue;
            }
            let comment = format!(
                "{} {}->{}: kit index values, settled by cargo run --release -- grids",
                cell.name, spec.input, spec.output
            );
            std::fs::write(grid::path(plan.root, cell, spec), settled.grid.text(&comment))?;
        }
    }
    writeln!(text, "\nIn all, {total} between-point runs.")?;
    std::fs::write(report, text)?;
    if !unsettled.is_empty() {
        bail!("misses remain after the last round, so these grids were left as they were: {}", unsettled.join(", "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn misses_in_the_last_round_fail() {
        assert_eq!(verdict(0, 0), Verdict::Settled);
        assert_eq!(verdict(ROUNDS - 1, 0), Verdict::Settled);
        assert_eq!(verdict(ROUNDS - 2, 1), Verdict::Again);
        assert_eq!(verdict(ROUNDS - 1, 1), Verdict::Failed);
    }

    #[test]
    fn inserts_midpoints_in_order() {
        let mut index = vec![1.0, 3.0, 7.0];
        insert(&mut index, &[5.0, 2.0, 5.0]);
        assert_eq!(index, vec![1.0, 2.0, 3.0, 5.0, 7.0]);
        assert_eq!(midpoints(&[1.0, 3.0, 7.0]), vec![2.0, 5.0]);
    }
}
