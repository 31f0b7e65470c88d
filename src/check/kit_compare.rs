use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail, ensure};
use plotters::prelude::*;

use super::pins::{self, PinRow};
use crate::kit::liberty::LibertyTable;
use crate::kit::liberty::{PinValue, read_pins};
use crate::table::Table;
use crate::views::liberty::number;

/// The step from one row of the kit's filled tables to the next, in ns.
const FILL_STEP: f64 = 1e-6;

/// The largest step along the load in a kit table that is flat along the load, in ns.
const LOAD_STEP: f64 = 1e-5;

/// Allowance for the binary error of two printed decimals subtracted, in ns.
const DECIMAL_NOISE: f64 = 1e-9;

/// The kinds of table, in the order the histograms show them.
pub const TABLE_KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// What a kind past the bound says while neither our design notes nor the tables show why.
pub const NO_CAUSE: &str = "cause not established";

pub const DISABLE_TRANSITION: &str = "kit fill, a copy of the kit's disable delay of the same edge";

pub const LEFT_OUT: &str = "an arc left out of our library, which signoff/pending lists";

/// The kit prints six significant digits.
const KIT_DIGITS: i32 = 6;

/// Tables of one corner, ours or the kit's.
pub type CornerTables = (String, Vec<LibertyTable>);

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub corner: String,
    pub cell: String,
    /// related_pin->pin, followed by the timing_type unless it is combinational.
    pub arc: String,
    /// cell_rise, cell_fall, rise_transition or fall_transition.
    pub kind: String,
    pub fill: bool,
    /// Another cell has the same arc and kind at this corner, so the label names the cell.
    pub shared_arc: bool,
    pub slew: f64,
    pub load: f64,
    pub ours: f64,
    pub kit: f64,
    pub error_pct: f64,
}

impl Point {
    /// The group a point is counted in, such as "c2p->pad cell_rise", or
    /// "sg13g2_IOPadOut16mA c2p->pad cell_rise" where more than one cell has that arc.
    pub fn label(&self) -> String {
        let cell = if self.shared_arc { format!("{} ", self.cell) } else { String::new() };
        let fill = if self.fill { " (kit fill)" } else { "" };
        format!("{cell}{} {}{fill}", self.arc, self.kind)
    }
}

/// A kit table whose rows from `first_row` down grow by exactly 1e-6 ns per row.
#[derive(Clone, Debug, PartialEq)]
pub struct Fill {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    pub first_row: usize,
    pub rows: usize,
}

/// A kit table that we do not compare, and why.
#[derive(Clone, Debug, PartialEq)]
pub struct NotCompared {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    pub reason: &'static str,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CornerComparison {
    pub corner: String,
    pub points: Vec<Point>,
    pub fills: Vec<Fill>,
    /// Kit three_state_disable tables whose every row is flat along the load apart from steps
    /// of at most 1e-5 ns.
    pub load_fills: Vec<Fill>,
    pub not_compared: Vec<NotCompared>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KindSummary {
    pub label: String,
    pub cell: String,
    pub arc: String,
    pub kind: String,
    pub fill: bool,
    pub points: usize,
    pub median: f64,
    pub max: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub corners: Vec<CornerComparison>,
}

/// The report, with the histograms beside it, under the project folder.
pub const REPORT: &str = "reports/kit-comparison.md";

/// The folder of the per-point CSV files, one per corner, which git does not hold.
pub const POINTS: &str = "build/kit-comparison";

/// Compares, writes the report with its histograms and the pin capacitance table and the CSV
/// files of the points under `root`, and applies the gate to the tables alone.
pub fn run(ours: &[CornerTables], kit: &[CornerTables], pins: &[PinRow], root: &Path, bound_pct: f64) -> Result<()> {
    let comparison = compare(ours, kit)?;
    comparison.write(root, bound_pct, pins)?;
    comparison.gate(bound_pct)
}

/// Takes the written capacitance of a driving pad back out of our load index, so that each
/// index value is again the load outside the cell that our run had. The kit's Liberty does
/// not say whether its own index holds the pad's capacitance, and we read it as the load
/// outside the cell, so each kit point meets the run of ours at the same load.
pub fn loads_outside(tables: &mut [LibertyTable], pins: &[PinValue]) -> Result<()> {
    for table in tables.iter_mut() {
        let attribute = if table.kind.contains("rise") { "rise_capacitance" } else { "fall_capacitance" };
        let mut written = pins
            .iter()
            .filter(|value| value.cell == table.cell && value.pin == table.pin && value.attribute == attribute);
        let own = match (written.next(), written.next()) {
            (None, _) => continue,
            (Some(value), None) => value.value,
            (Some(_), Some(_)) => bail!("{} {} states {attribute} twice", table.cell, table.pin),
        };

        // The writer gives the index to the last digit of the capacitance, so only the
        // rounding of the subtraction is left to take off.
        let index_2 = table.table.index_2.iter().map(|load| ((load - own) * 1e9).round() / 1e9).collect();
        table.table = Table::new(table.table.index_1.clone(), index_2, table.table.values.clone())
            .with_context(|| format!("{} {} {}", table.cell, table.pin, table.kind))?;
    }
    Ok(())
}

/// Our timing tables of the named cells, each index_2 as the load outside the cell.
pub fn read_ours(path: &Path, cells: &[&str]) -> Result<Vec<LibertyTable>> {
    let mut tables = crate::kit::liberty::read_tables(path, cells)?;
    loads_outside(&mut tables, &read_pins(path, cells)?)?;
    Ok(tables)
}

/// Looks up every one of our tables at each grid point of its kit counterpart.
pub fn compare(ours: &[CornerTables], kit: &[CornerTables]) -> Result<Comparison> {
    ensure!(!ours.is_empty(), "no corners of ours to compare with the kit");

    let mut corners = Vec::new();
    for (corner, tables) in ours {
        ensure!(
            !corners.iter().any(|done: &CornerComparison| &done.corner == corner),
            "corner {corner} is given twice"
        );
        let kit_tables = kit
            .iter()
            .find(|(kit_corner, _)| kit_corner == corner)
            .map(|(_, tables)| tables)
            .ok_or_else(|| anyhow!("the kit has no tables for corner {corner}"))?;

        let mut comparison = CornerComparison {
            corner: corner.clone(),
            points: Vec::new(),
            fills: Vec::new(),
            load_fills: Vec::new(),
            not_compared: Vec::new(),
        };
        for (position, table) in tables.iter().enumerate() {
            let key = |other: &LibertyTable| {
                other.cell == table.cell
                    && other.pin == table.pin
                    && other.related_pin == table.related_pin
                    && other.timing_type == table.timing_type
                    && other.kind == table.kind
            };
            let arc = arc(table);
            let name = format!("{corner} {} {arc} {}", table.cell, table.kind);
            ensure!(!tables[..position].iter().any(key), "{name}: we have two such tables");

            // Counterpart
            let mut counterparts = kit_tables.iter().filter(|other| key(other));
            let counterpart = match (counterparts.next(), counterparts.next()) {
                (Some(counterpart), None) => counterpart,
                (None, _) => bail!("{name}: the kit has no such table"),
                (Some(_), Some(_)) => bail!("{name}: the kit has more than one such table"),
            };
            if disable_transition(counterpart) {
                comparison.not_compared.push(disable_fill(corner, kit_tables, counterpart)?);
                continue;
            }

            let fill = |first_row| Fill {
                cell: table.cell.clone(),
                arc: arc.clone(),
                kind: table.kind.clone(),
                first_row,
                rows: counterpart.table.rows(),
            };
            let filled = if let Some(first_row) = fill_start(&counterpart.table) {
                comparison.fills.push(fill(first_row));
                true
            } else if table.timing_type == "three_state_disable" && flat_along_load(&counterpart.table) {
                comparison.load_fills.push(fill(0));
                true
            } else {
                false
            };

            // Kit grid points
            let theirs = &counterpart.table;
            for (i, &slew) in theirs.index_1.iter().enumerate() {
                for (j, &load) in theirs.index_2.iter().enumerate() {
                    ensure!(
                        table.table.contains(slew, load),
                        "{name}: kit point ({slew}, {load}) lies outside our grid"
                    );
                    let kit_value = theirs.values[i][j];
                    ensure!(kit_value != 0.0, "{name}: kit value at ({slew}, {load}) is zero");
                    let ours_value = table.table.lookup(slew, load);
                    comparison.points.push(Point {
                        corner: corner.clone(),
                        cell: table.cell.clone(),
                        arc: arc.clone(),
                        kind: table.kind.clone(),
                        fill: filled,
                        shared_arc: false,
                        slew,
                        load,
                        ours: ours_value,
                        kit: kit_value,
                        error_pct: 100.0 * (ours_value - kit_value).abs() / kit_value.abs(),
                    });
                }
            }
        }

        // Kit tables without ours
        for theirs in kit_tables {
            let ours = tables.iter().any(|table| {
                table.cell == theirs.cell
                    && table.pin == theirs.pin
                    && table.related_pin == theirs.related_pin
                    && table.timing_type == theirs.timing_type
                    && table.kind == theirs.kind
            });
            if ours {
                continue;
            }
            if left_out(theirs) {
                comparison.not_compared.push(NotCompared {
                    cell: theirs.cell.clone(),
                    arc: arc(theirs),
                    kind: theirs.kind.clone(),
                    reason: LEFT_OUT,
                });
                continue;
            }
            ensure!(
                disable_transition(theirs),
                "{corner} {} {} {}: we have no such table",
                theirs.cell,
                arc(theirs),
                theirs.kind
            );
            comparison.not_compared.push(disable_fill(corner, kit_tables, theirs)?);
        }

        // Arcs of more than one cell
        let mut cells: BTreeMap<(String, String), Vec<String>> = BTreeMap::new();
        for point in &comparison.points {
            let holders = cells.entry((point.arc.clone(), point.kind.clone())).or_default();
            if !holders.contains(&point.cell) {
                holders.push(point.cell.clone());
            }
        }
        for point in &mut comparison.points {
            point.shared_arc = cells[&(point.arc.clone(), point.kind.clone())].len() > 1;
        }

        ensure!(!comparison.points.is_empty(), "corner {corner}: no tables of ours to compare");
        corners.push(comparison);
    }
    Ok(Comparison { corners })
}

fn disable_transition(table: &LibertyTable) -> bool {
    table.timing_type == "three_state_disable" && table.kind.ends_with("_transition")
}

/// Lists a kit disable transition as a fill after making sure that it repeats the kit's delay
/// table of the same edge, index and values alike.
fn disable_fill(corner: &str, kit_tables: &[LibertyTable], transition: &LibertyTable) -> Result<NotCompared> {
    let arc = arc(transition);
    let delay = if transition.kind == "rise_transition" { "cell_rise" } else { "cell_fall" };
    let copied = kit_tables.iter().any(|table| {
        table.cell == transition.cell
            && table.pin == transition.pin
            && table.related_pin == transition.related_pin
            && table.timing_type == transition.timing_type
            && table.kind == delay
            && table.table == transition.table
    });
    ensure!(
        copied,
        "{corner} {} {arc} {}: the kit's table is not a copy of its {delay} table, so it is no fill",
        transition.cell,
        transition.kind
    );
    Ok(NotCompared { cell: transition.cell.clone(), arc, kind: transition.kind.clone(), reason: DISABLE_TRANSITION })
}

/// Whether the table belongs to an arc that our cell of that name does not have.
fn left_out(table: &LibertyTable) -> bool {
    crate::char::cells::characterised(&table.cell).is_some_and(|cell| {
        !cell.arcs.iter().any(|arc| {
            (arc.input, arc.output, arc.timing_type.liberty())
                == (table.related_pin.as_str(), table.pin.as_str(), table.timing_type.as_str())
        })
    })
}

fn arc(table: &LibertyTable) -> String {
    if table.timing_type == "combinational" {
        format!("{}->{}", table.related_pin, table.pin)
    } else {
        format!("{}->{} {}", table.related_pin, table.pin, table.timing_type)
    }
}

/// Finds the first row of a fill: every row from there down equals that row plus 1e-6 ns per row.
/// The fill may start at the first row or the second, since at the slow corners the kit measured
/// the first row and filled the rest. It must span at least three rows.
pub fn fill_start(table: &Table) -> Option<usize> {
    (0..=1).find(|&first| table.rows() - first >= 3 && fills_from(table, first))
}

fn fills_from(table: &Table, first: usize) -> bool {
    let base = &table.values[first];
    table.values[first..].iter().enumerate().all(|(step, row)| {
        row.iter().zip(base).all(|(&value, &start)| {
            let expected = start + step as f64 * FILL_STEP;

            // Each printed value may be off by half its last digit. Above 1 ns that digit is 1e-5,
            // coarser than the step, so a table that stays flat there passes as a fill too.
            let tolerance = 0.5 * (last_digit(value) + last_digit(start)) + 1e-12;
            (value - expected).abs() <= tolerance
        })
    })
}

/// Whether every row stays flat along the load apart from steps of at most 1e-5 ns between
/// neighbouring points, as the kit's three_state_disable tables do. It must span at least
/// three loads.
pub fn flat_along_load(table: &Table) -> bool {
    table.index_2.len() >= 3
        && table
            .values
            .iter()
            .all(|row| row.windows(2).all(|pair| (pair[1] - pair[0]).abs() <= LOAD_STEP + DECIMAL_NOISE))
}

fn last_digit(value: f64) -> f64 {
    if value == 0.0 {
        return 0.0;
    }
    10f64.powi(value.abs().log10().floor() as i32 - (KIT_DIGITS - 1))
}

pub fn median(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "median of no values");
    ensure!(values.iter().all(|v| !v.is_nan()), "median of values that include NaN");
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 })
}

impl CornerComparison {
    pub fn median(&self) -> Result<f64> {
        let errors: Vec<f64> = self.points.iter().map(|point| point.error_pct).collect();
        median(&errors).with_context(|| format!("corner {}", self.corner))
    }

    /// One summary per kind of table, sorted by label.
    pub fn kinds(&self) -> Result<Vec<KindSummary>> {
        let mut groups: BTreeMap<String, (&Point, Vec<f64>)> = BTreeMap::new();
        for point in &self.points {
            groups.entry(point.label()).or_insert((point, Vec::new())).1.push(point.error_pct);
        }
        groups
            .into_iter()
            .map(|(label, (first, errors))| {
                Ok(KindSummary {
                    cell: first.cell.clone(),
                    arc: first.arc.clone(),
                    kind: first.kind.clone(),
                    fill: first.fill,
                    points: errors.len(),
                    median: median(&errors)?,
                    max: errors.iter().copied().fold(f64::NEG_INFINITY, f64::max),
                    label,
                })
            })
            .collect()
    }

    /// The measured kinds whose own median error exceeds the bound, which the corner median
    /// can hide.
    pub fn past_bound(&self, bound_pct: f64) -> Result<Vec<KindSummary>> {
        check_bound(bound_pct)?;
        Ok(self.kinds()?.into_iter().filter(|kind| !kind.fill && kind.median > bound_pct).collect())
    }
}

impl Comparison {
    /// Fails naming every corner whose median error exceeds the bound.
    pub fn gate(&self, bound_pct: f64) -> Result<()> {
        check_bound(bound_pct)?;
        ensure!(!self.corners.is_empty(), "the kit comparison holds no corners");
        let mut over = Vec::new();
        for corner in &self.corners {
            let median = corner.median()?;
            if median > bound_pct {
                over.push(format!("{} ({:.2}%)", corner.corner, median));
            }
        }
        if !over.is_empty() {
            bail!("kit comparison: median error above {}% at {}", number(bound_pct), over.join(", "));
        }
        Ok(())
    }

    /// Writes the report with the pin capacitance table at its end and one SVG histogram per
    /// corner beside it, and one CSV file per corner into the points folder.
    pub fn write(&self, root: &Path, bound_pct: f64, pins: &[PinRow]) -> Result<()> {
        check_bound(bound_pct)?;
        let report = root.join(REPORT);
        let folder = report.parent().expect("REPORT names a folder");
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;

        // Only this run's corners stay in the points folder.
        let points = root.join(POINTS);
        if points.exists() {
            std::fs::remove_dir_all(&points).with_context(|| format!("cannot clear {}", points.display()))?;
        }
        std::fs::create_dir_all(&points).with_context(|| format!("cannot create {}", points.display()))?;

        let mut text = String::new();
        writeln!(text, "# Kit comparison\n").unwrap();
        writeln!(
            text,
            "This report, its histograms and the CSV files of its points are generated by \
             `cargo run --release -- check` (src/check/kit_compare.rs and src/check/pins.rs) from the \
             Liberty files of `cargo run --release -- build`. Do not edit them by hand. The report and \
             the histograms are committed in reports/. The CSV files are written to {POINTS}/, one per \
             corner, and are not committed.\n"
        )
        .unwrap();
        writeln!(
            text,
            "We look up our delay and transition tables at every grid point of the kit's io Liberty tables \
             of the same cell, arc and kind. Our grids hold all of the kit's points, so each comparison is \
             between two table values. The error at a point is 100 |ours - kit| / |kit|. A corner passes \
             when the median error over all its points is at most {}%.\n",
            number(bound_pct)
        )
        .unwrap();
        writeln!(
            text,
            "The load index of a pad that drives and carries a capacitance holds that capacitance in our \
             files, since OpenSTA adds it to the load. The kit's files do not say whether theirs does. We \
             take the kit's index as the load outside the cell, as our runs apply it, and compare at equal \
             loads outside the cell.\n"
        )
        .unwrap();
        writeln!(
            text,
            "Some kit tables grow by exactly 1e-6 ns from one row to the next, so they hold a fill rather \
             than a measurement. We also look for three_state_disable tables that stay flat along the load \
             apart from steps of at most 1e-5 ns from one load to the next. We find both by their values, \
             count them in the corner median and list them as their own kind, marked \"(kit fill)\".\n"
        )
        .unwrap();
        writeln!(
            text,
            "The kit's three_state_disable transition tables repeat its disable delay tables of the same \
             edge, so they are a fill as well. We check that each one is such a copy, leave it out of the \
             corner median and the histograms whether or not we write that arc, and list it as not \
             compared. A kit transition that is no copy, or any other kit table without ours, is an \
             error.\n"
        )
        .unwrap();
        writeln!(
            text,
            "A kind names the cell as well when more than one cell has that arc. The histograms gather each \
             kind of table over all cells and arcs of a corner, with the kit's fills in red.\n"
        )
        .unwrap();
        writeln!(
            text,
            "One wrong cell hardly moves a corner median, so we also report each measured kind, one that \
             is not a kit fill, whose own median error exceeds the bound. Such a kind is a finding that \
             does not fail the check. A finding whose cause neither our design notes nor the tables show \
             says \"{NO_CAUSE}\".\n"
        )
        .unwrap();

        // Summary
        writeln!(text, "| corner | points | median error (%) | kinds past the bound | result |").unwrap();
        writeln!(text, "|---|---:|---:|---:|---|").unwrap();
        for corner in &self.corners {
            let median = corner.median()?;
            let past = corner.past_bound(bound_pct)?.len();
            let result = if median <= bound_pct { "PASS" } else { "FAIL" };
            writeln!(text, "| {} | {} | {median:.2} | {past} | {result} |", corner.corner, corner.points.len())
                .unwrap();
        }

        for corner in &self.corners {
            let median = corner.median()?;
            let csv_name = format!("{POINTS}/{}.csv", corner.corner);
            let svg_name = format!("kit-comparison-{}.svg", corner.corner);

            writeln!(text, "\n## {}\n", corner.corner).unwrap();
            writeln!(text, "| kind | points | median error (%) | maximum error (%) |").unwrap();
            writeln!(text, "|---|---:|---:|---:|").unwrap();
            for kind in corner.kinds()? {
                writeln!(text, "| {} | {} | {:.2} | {:.2} |", kind.label, kind.points, kind.median, kind.max).unwrap();
            }
            let max = corner.points.iter().map(|point| point.error_pct).fold(f64::NEG_INFINITY, f64::max);
            writeln!(text, "| all kinds | {} | {:.2} | {:.2} |\n", corner.points.len(), median, max).unwrap();

            let result = if median <= bound_pct { "PASS" } else { "FAIL" };
            writeln!(text, "The corner median is {median:.2}%. {result}.\n").unwrap();

            let past = corner.past_bound(bound_pct)?;
            if past.is_empty() {
                writeln!(text, "No measured kind exceeds the bound at this corner.\n").unwrap();
            } else {
                writeln!(text, "These measured kinds exceed the bound at this corner.\n").unwrap();
                writeln!(text, "| cell | arc | kind | median error (%) | maximum error (%) | cause |").unwrap();
                writeln!(text, "|---|---|---|---:|---:|---|").unwrap();
                for kind in &past {
                    writeln!(
                        text,
                        "| {} | {} | {} | {:.2} | {:.2} | {NO_CAUSE} |",
                        kind.cell, kind.arc, kind.kind, kind.median, kind.max
                    )
                    .unwrap();
                }
                writeln!(text).unwrap();
            }

            if !corner.fills.is_empty() {
                writeln!(text, "The kit fills these tables at this corner.\n").unwrap();
                writeln!(text, "| cell | arc | kind | filled rows |").unwrap();
                writeln!(text, "|---|---|---|---|").unwrap();
                for fill in &corner.fills {
                    writeln!(
                        text,
                        "| {} | {} | {} | {} to {} |",
                        fill.cell,
                        fill.arc,
                        fill.kind,
                        fill.first_row + 1,
                        fill.rows
                    )
                    .unwrap();
                }
                writeln!(text).unwrap();
            }

            if !corner.load_fills.is_empty() {
                writeln!(text, "The kit fills these three_state_disable tables along the load at this corner.\n")
                    .unwrap();
                writeln!(text, "| cell | arc | kind |").unwrap();
                writeln!(text, "|---|---|---|").unwrap();
                for fill in &corner.load_fills {
                    writeln!(text, "| {} | {} | {} |", fill.cell, fill.arc, fill.kind).unwrap();
                }
                writeln!(text).unwrap();
            }

            if !corner.not_compared.is_empty() {
                writeln!(text, "These kit tables are not compared.\n").unwrap();
                writeln!(text, "| cell | arc | kind | reason |").unwrap();
                writeln!(text, "|---|---|---|---|").unwrap();
                for table in &corner.not_compared {
                    writeln!(text, "| {} | {} | {} | {} |", table.cell, table.arc, table.kind, table.reason).unwrap();
                }
                writeln!(text).unwrap();
            }

            writeln!(text, "Every point is listed in {csv_name}.\n").unwrap();
            writeln!(text, "![Error histogram for {}]({svg_name})", corner.corner).unwrap();

            write_points(corner, &root.join(&csv_name))?;
            draw_histogram(corner, bound_pct, &folder.join(&svg_name))?;
        }

        writeln!(text).unwrap();
        text.push_str(&pins::section(pins));

        std::fs::write(&report, text).with_context(|| format!("cannot write {}", report.display()))
    }
}

fn check_bound(bound_pct: f64) -> Result<()> {
    ensure!(
        bound_pct > 0.0 && bound_pct.is_finite(),
        "the kit comparison bound must be a positive percentage, not {bound_pct}"
    );
    Ok(())
}

fn write_points(corner: &CornerComparison, path: &Path) -> Result<()> {
    let mut text = String::from("corner,cell,arc,kind,slew,load,ours,kit,error_pct\n");
    for point in &corner.points {
        let kind = if point.fill { format!("{} (kit fill)", point.kind) } else { point.kind.clone() };
        writeln!(
            text,
            "{},{},{},{},{},{},{},{},{}",
            point.corner,
            point.cell,
            point.arc,
            kind,
            number(point.slew),
            number(point.load),
            number(point.ours),
            number(point.kit),
            number(point.error_pct)
        )
        .unwrap();
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// Bins per histogram. The bins are a fifth of the bound wide, and the last one also holds
/// every error past four times the bound, so one far outlier does not squash the rest.
const BINS: usize = 21;

/// Points per bin of each kind of table, measured and filled apart, in the order of TABLE_KINDS.
pub type Counts = Vec<(&'static str, [usize; BINS], [usize; BINS])>;

/// Counts the points of each kind of table over all cells and arcs of a corner.
pub fn histogram_counts(corner: &CornerComparison, bound_pct: f64) -> Result<Counts> {
    check_bound(bound_pct)?;
    let width = bound_pct / 5.0;
    let mut counts: Counts = TABLE_KINDS.iter().map(|&kind| (kind, [0; BINS], [0; BINS])).collect();
    for point in &corner.points {
        ensure!(
            point.error_pct >= 0.0,
            "{} {} {} {}: the error {} cannot be binned",
            corner.corner,
            point.cell,
            point.arc,
            point.kind,
            point.error_pct
        );
        let (_, measured, filled) = counts.iter_mut().find(|(kind, _, _)| *kind == point.kind).ok_or_else(|| {
            anyhow!("{} {} {}: no histogram for a table of kind {}", corner.corner, point.cell, point.arc, point.kind)
        })?;
        let bin = ((point.error_pct / width).floor() as usize).min(BINS - 1);
        if point.fill {
            filled[bin] += 1;
        } else {
            measured[bin] += 1;
        }
    }
    Ok(counts)
}

fn draw_histogram(corner: &CornerComparison, bound_pct: f64, path: &Path) -> Result<()> {
    let counts = histogram_counts(corner, bound_pct)?;
    let width = bound_pct / 5.0;
    let top = width * (BINS - 1) as f64;

    // Panels
    let size = (360 * TABLE_KINDS.len() as u32, 300);
    let drawing = |error: &dyn std::fmt::Display| anyhow!("{}: cannot draw the histogram: {error}", path.display());

    let root = SVGBackend::new(path, size).into_drawing_area();
    root.fill(&WHITE).map_err(|e| drawing(&e))?;
    let root = root.margin(10, 10, 10, 10);
    let title = format!(
        "{}: error against the kit (%), bins of {}%, kit fills in red, bound {}% in black",
        corner.corner,
        number(width),
        number(bound_pct)
    );
    let root = root.titled(&title, ("sans-serif", 22)).map_err(|e| drawing(&e))?;
    let panels = root.split_evenly((1, TABLE_KINDS.len()));

    for ((kind, measured, filled), panel) in counts.iter().zip(panels.iter()) {
        let stacked: Vec<usize> = measured.iter().zip(filled).map(|(m, f)| m + f).collect();
        let points: usize = stacked.iter().sum();
        let highest = *stacked.iter().max().expect("BINS is not zero");
        let caption = format!("{kind}, {points} points");

        let mut chart = ChartBuilder::on(panel)
            .caption(&caption, ("sans-serif", 14))
            .margin(8)
            .x_label_area_size(28)
            .y_label_area_size(36)
            .build_cartesian_2d(0.0..top + width, 0..highest + 1)
            .map_err(|e| drawing(&e))?;
        chart
            .configure_mesh()
            .disable_mesh()
            .x_labels(6)
            .y_labels(5)
            .x_label_formatter(&|x| if *x >= top { format!("{}+", number(top)) } else { number(*x) })
            .draw()
            .map_err(|e| drawing(&e))?;

        // Measured points below, filled ones stacked on them.
        chart
            .draw_series(measured.iter().enumerate().filter(|(_, n)| **n > 0).map(|(bin, &n)| {
                let left = bin as f64 * width;
                Rectangle::new([(left, 0), (left + width, n)], BLUE.mix(0.6).filled())
            }))
            .map_err(|e| drawing(&e))?;
        chart
            .draw_series(filled.iter().enumerate().filter(|(_, n)| **n > 0).map(|(bin, &n)| {
                let left = bin as f64 * width;
                Rectangle::new([(left, measured[bin]), (left + width, measured[bin] + n)], RED.mix(0.6).filled())
            }))
            .map_err(|e| drawing(&e))?;
        chart
            .draw_series(LineSeries::new([(bound_pct, 0), (bound_pct, highest + 1)], BLACK))
            .map_err(|e| drawing(&e))?;
    }

    root.present().map_err(|e| drawing(&e))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_table(cell: &str, pin: &str, related_pin: &str, kind: &str, table: Table) -> LibertyTable {
        LibertyTable {
            cell: cell.to_string(),
            pin: pin.to_string(),
            related_pin: related_pin.to_string(),
            timing_type: "combinational".to_string(),
            timing_sense: "positive_unate".to_string(),
            kind: kind.to_string(),
            table,
        }
    }

    fn flat(index_1: &[f64], index_2: &[f64], value: f64) -> Table {
        Table::new(index_1.to_vec(), index_2.to_vec(), vec![vec![value; index_2.len()]; index_1.len()]).unwrap()
    }

    /// Rows that grow by 1e-6 ns, printed with six digits as the kit prints them and read back.
    fn filled(rows: usize) -> Table {
        let base = [0.0829273, 0.134567, 0.2341];
        let values = (0..rows)
            .map(|i| base.iter().map(|v| number(v + i as f64 * FILL_STEP).parse().unwrap()).collect())
            .collect();
        Table::new((1..=rows).map(|i| i as f64).collect(), vec![1.0, 2.0, 3.0], values).unwrap()
    }

    fn corner(name: &str, errors: &[f64]) -> CornerComparison {
        let points = errors
            .iter()
            .map(|&error_pct| Point {
                corner: name.to_string(),
                cell: "sg13g2_IOPadOut4mA".to_string(),
                arc: "c2p->pad".to_string(),
                kind: "cell_rise".to_string(),
                fill: false,
                shared_arc: false,
                slew: 0.02,
                load: 1.0,
                ours: 1.0,
                kit: 1.0,
                error_pct,
            })
            .collect();
        CornerComparison {
            corner: name.to_string(),
            points,
            fills: Vec::new(),
            load_fills: Vec::new(),
            not_compared: Vec::new(),
        }
    }

    #[test]
    fn our_pad_index_is_taken_back_to_the_load_outside_the_cell() {
        let value = |pin: &str, attribute, value| PinValue {
            cell: "sg13g2_IOPadTriOut16mA".to_string(),
            pin: pin.to_string(),
            attribute,
            value,
        };
        let written = [
            value("pad", "capacitance", 0.159676),
            value("pad", "rise_capacitance", 0.159756),
            value("pad", "fall_capacitance", 0.159595),
            value("c2p", "rise_capacitance", 0.0332476),
        ];
        let table = |pin, kind, index_2: &[f64]| {
            kit_table("sg13g2_IOPadTriOut16mA", pin, "c2p", kind, flat(&[0.02, 2.5], index_2, 1.0))
        };
        let mut tables = vec![
            table("pad", "cell_rise", &[1.159756, 10.159756]),
            table("pad", "fall_transition", &[1.159595, 10.159595]),
            table("p2c", "cell_rise", &[0.024, 0.24]),
        ];
        loads_outside(&mut tables, &written).unwrap();
        assert_eq!(tables[0].table.index_2, [1.0, 10.0]);
        assert_eq!(tables[1].table.index_2, [1.0, 10.0]);
        assert_eq!(tables[2].table.index_2, [0.024, 0.24]);

        // A capacitance stated twice cannot say which load the index holds.
        let twice = [value("pad", "rise_capacitance", 0.16), value("pad", "rise_capacitance", 0.15)];
        assert!(loads_outside(&mut tables, &twice).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn gate_passes_at_the_bound_and_fails_past_it() {
        let at = Comparison { corners: vec![corner("typ", &[10.0, 25.0, 30.0])] };
        at.gate(25.0).unwrap();

        let past = Comparison { corners: vec![corner("typ", &[10.0, 25.01, 30.0])] };
        let error = past.gate(25.0).unwrap_err().to_string();
        assert!(error.contains("typ (25.01%)"), "{error}");

        assert!(Comparison { corners: Vec::new() }.gate(25.0).is_err());
        assert!(at.gate(0.0).is_err());
        assert!(at.gate(f64::NAN).is_err());
    }

    #[test]
    fn gate_names_the_corner_over_the_bound_in_either_order() {
        let low = corner("typ_1p2V_3p3V_25C", &[5.0, 10.0, 15.0]);
        let high = corner("slow_1p08V_3p0V_125C", &[20.0, 30.0, 40.0]);
        for corners in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            let error = Comparison { corners }.gate(25.0).unwrap_err().to_string();
            assert!(error.contains("slow_1p08V_3p0V_125C"), "{error}");
            assert!(!error.contains("typ_1p2V_3p3V_25C"), "{error}");
        }

        let error = Comparison { corners: vec![high.clone(), corner("fast_1p32V_3p6V_m40C", &[26.0])] }
            .gate(25.0)
            .unwrap_err()
            .to_string();
        assert!(error.contains("slow_1p08V_3p0V_125C") && error.contains("fast_1p32V_3p6V_m40C"), "{error}");
    }

    #[test]
    fn one_point_by_hand() {
        let ours = flat(&[0.02, 1.0, 2.5], &[1.0, 10.0], 1.1);
        let kit = flat(&[0.02, 2.5], &[1.0, 10.0], 1.0);
        let comparison = compare(
            &[("typ".to_string(), vec![kit_table("sg13g2_IOPadOut4mA", "pad", "c2p", "cell_rise", ours)])],
            &[("typ".to_string(), vec![kit_table("sg13g2_IOPadOut4mA", "pad", "c2p", "cell_rise", kit)])],
        )
        .unwrap();

        let points = &comparison.corners[0].points;
        assert_eq!(points.len(), 4);
        for point in points {
            assert!((point.error_pct - 10.0).abs() < 1e-9, "{point:?}");
            assert_eq!(point.label(), "c2p->pad cell_rise");
        }
        comparison.gate(10.0 + 1e-9).unwrap();
    }

    #[test]
    fn missing_counterpart_is_an_error() {
        let ours =
            vec![kit_table("sg13g2_IOPadOut4mA", "pad", "c2p", "cell_fall", flat(&[0.02, 2.5], &[1.0, 10.0], 1.0))];
        let kit =
            vec![kit_table("sg13g2_IOPadOut4mA", "pad", "c2p", "cell_rise", flat(&[0.02, 2.5], &[1.0, 10.0], 1.0))];
        let error = compare(&[("typ".to_string(), ours.clone())], &[("typ".to_string(), kit.clone())]).unwrap_err();
        assert!(error.to_string().contains("no such table"), "{error}");

        let error = compare(&[("typ".to_string(), ours)], &[("slow".to_string(), kit)]).unwrap_err();
        assert!(error.to_string().contains("no tables for corner typ"), "{error}");
    }

    #[test]
    fn kit_point_outside_our_grid_is_an_error() {
        let ours = flat(&[0.02, 1.0], &[1.0, 10.0], 1.0);
        let kit = flat(&[0.02, 2.5], &[1.0, 10.0], 1.0);
        let error = compare(
            &[("typ".to_string(), vec![kit_table("sg13g2_IOPadOut4mA", "pad", "c2p", "cell_rise", ours)])],
            &[("typ".to_string(), vec![kit_table("sg13g2_IOPadOut4mA", "pad", "c2p", "cell_rise", kit)])],
        )
        .unwrap_err();
        assert!(error.to_string().contains("outside our grid"), "{error}");
    }

    #[test]
    fn fill_is_found_from_its_values() {
        assert_eq!(fill_start(&filled(7)), Some(0));

        // Measured first row, filled rest, as at the slow corners.
        let mut slow = filled(7);
        slow.values[0] = vec![0.08, 0.13, 0.23];
        assert_eq!(fill_start(&slow), Some(1));

        // One row off the pattern.
        let mut broken = filled(7);
        broken.values[4][1] += 5e-4;
        assert_eq!(fill_start(&broken), None);

        // Flat rows do not grow, so they are no fill.
        assert_eq!(fill_start(&flat(&[1.0, 2.0, 3.0, 4.0], &[1.0, 2.0], 0.5)), None);

        // Two rows are too few to tell.
        assert_eq!(fill_start(&filled(2)), None);
    }

    #[test]
    fn fill_tables_are_their_own_kind_and_count_in_the_median() {
        let grid: Vec<f64> = (1..=7).map(|i| i as f64).collect();
        let ours = vec![
            kit_table("sg13g2_IOPadIn", "p2c", "pad", "cell_rise", flat(&grid, &[1.0, 2.0, 3.0], 0.1)),
            kit_table("sg13g2_IOPadIn", "p2c", "pad", "cell_fall", flat(&grid, &[1.0, 2.0, 3.0], 0.5)),
        ];
        let kit = vec![
            kit_table("sg13g2_IOPadIn", "p2c", "pad", "cell_rise", filled(7)),
            kit_table("sg13g2_IOPadIn", "p2c", "pad", "cell_fall", flat(&grid, &[1.0, 2.0, 3.0], 0.5)),
        ];
        let comparison = compare(&[("typ".to_string(), ours)], &[("typ".to_string(), kit)]).unwrap();
        let corner = &comparison.corners[0];

        let labels: Vec<String> = corner.kinds().unwrap().into_iter().map(|kind| kind.label).collect();
        assert_eq!(labels, ["pad->p2c cell_fall", "pad->p2c cell_rise (kit fill)"]);
        assert_eq!(corner.fills.len(), 1);
        assert_eq!(corner.points.len(), 42);

        // 21 exact points and 21 fill points, all of whose errors are above zero.
        let fill_errors: Vec<f64> =
            corner.points.iter().filter(|point| point.fill).map(|point| point.error_pct).collect();
        let lowest = fill_errors.iter().copied().fold(f64::INFINITY, f64::min);
        assert_eq!(corner.median().unwrap(), lowest / 2.0);
    }

    #[test]
    fn report_csv_and_histogram_are_written() {
        let folder = std::env::temp_dir().join(format!("wholepad-kit-compare-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let grid: Vec<f64> = (1..=7).map(|i| i as f64).collect();
        let ours = vec![
            kit_table("sg13g2_IOPadIn", "p2c", "pad", "cell_rise", flat(&grid, &[1.0, 2.0, 3.0], 0.1)),
            kit_table("sg13g2_IOPadIn", "p2c", "pad", "cell_fall", flat(&grid, &[1.0, 2.0, 3.0], 0.65)),
        ];
        let kit = vec![
            kit_table("sg13g2_IOPadIn", "p2c", "pad", "cell_rise", filled(7)),
            kit_table("sg13g2_IOPadIn", "p2c", "pad", "cell_fall", flat(&grid, &[1.0, 2.0, 3.0], 0.5)),
        ];
        let pins = [pins::PinRow {
            corner: "typ".to_string(),
            cell: "sg13g2_IOPadIn".to_string(),
            pin: "pad".to_string(),
            attribute: "capacitance",
            ours: pins::Ours::Written(0.11),
            kit: Some(0.22),
        }];
        let result = run(&[("typ".to_string(), ours)], &[("typ".to_string(), kit)], &pins, &folder, 25.0);
        assert!(result.unwrap_err().to_string().contains("typ"));

        let report = std::fs::read_to_string(folder.join("reports/kit-comparison.md")).unwrap();
        assert!(report.contains("| pad->p2c cell_fall | 21 | 30.00 | 30.00 |"), "{report}");
        assert!(report.contains("| sg13g2_IOPadIn | pad->p2c | cell_rise | 1 to 7 |"), "{report}");
        assert!(report.contains("FAIL"), "{report}");
        assert!(report.contains("| typ | 42 | 30.00 | 1 | FAIL |"), "{report}");
        assert!(
            report.contains("| sg13g2_IOPadIn | pad->p2c | cell_fall | 30.00 | 30.00 | cause not established |\n"),
            "{report}"
        );
        assert_eq!(report.matches("| cause not established |").count(), 1, "{report}");
        assert!(report.contains("| typ | sg13g2_IOPadIn | pad | capacitance | 0.11 | 0.22 | 0.500 |"), "{report}");

        assert!(report.contains("Every point is listed in build/kit-comparison/typ.csv."), "{report}");
        let csv = std::fs::read_to_string(folder.join("build/kit-comparison/typ.csv")).unwrap();
        assert_eq!(csv.lines().count(), 43);
        assert!(csv.contains("\ntyp,sg13g2_IOPadIn,pad->p2c,cell_fall,1,1,0.65,0.5,30\n"), "{csv}");
        assert!(csv.contains(",cell_rise (kit fill),"), "{csv}");

        let svg = std::fs::read_to_string(folder.join("reports/kit-comparison-typ.svg")).unwrap();
        assert!(svg.contains("<svg") && svg.contains("cell_rise, 21 points"), "{svg}");
        assert!(svg.contains("rise_transition, 0 points"), "{svg}");
        std::fs::remove_dir_all(folder).unwrap();
    }

    const CELLS: [&str; 6] = [
        "sg13g2_IOPadIn",
        "sg13g2_IOPadOut4mA",
        "sg13g2_IOPadOut16mA",
        "sg13g2_IOPadOut30mA",
        "sg13g2_IOPadTriOut16mA",
        "sg13g2_IOPadInOut30mA",
    ];

    fn kit_corners() -> Vec<CornerTables> {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set");
        let folder = Path::new(&root).join(crate::kit::KIT).join("libs.ref/sg13g2_io/lib");
        let mut corners = Vec::new();
        for class in [
            "typ_1p2V_3p3V_25C",
            "typ_1p5V_3p3V_25C",
            "slow_1p08V_3p0V_125C",
            "slow_1p35V_3p0V_125C",
            "fast_1p32V_3p6V_m40C",
            "fast_1p65V_3p6V_m40C",
        ] {
            let path = folder.join(format!("sg13g2_io_{class}.lib"));
            corners.push((class.to_string(), crate::kit::liberty::read_tables(&path, &CELLS).unwrap()));
        }
        corners
    }

    #[test]
    fn kit_fills_are_the_pad_to_p2c_rise_delays() {
        let corners = kit_corners();
        let comparison = compare(&corners, &corners).unwrap();
        for corner in &comparison.corners {
            let fills: Vec<String> = corner
                .fills
                .iter()
                .map(|fill| format!("{} {} {} {}", fill.cell, fill.arc, fill.kind, fill.first_row))
                .collect();
            let first_row = if corner.corner.starts_with("slow") { 1 } else { 0 };
            assert_eq!(
                fills,
                [
                    format!("sg13g2_IOPadIn pad->p2c cell_rise {first_row}"),
                    format!("sg13g2_IOPadInOut30mA pad->p2c cell_rise {first_row}"),
                ],
                "{}",
                corner.corner
            );
            assert!(corner.points.iter().all(|point| point.error_pct == 0.0));
        }
        comparison.gate(1e-9).unwrap();
    }

    fn timed(cell: &str, related_pin: &str, timing_type: &str, kind: &str, table: Table) -> LibertyTable {
        LibertyTable { timing_type: timing_type.to_string(), ..kit_table(cell, "pad", related_pin, kind, table) }
    }

    /// A three_state_disable table as the kit writes it: each row grows by 1e-5 ns per load.
    fn stepped(base: f64, step: f64) -> Table {
        let values = (0..3).map(|i| (0..4).map(|j| base + 0.1 * i as f64 + step * j as f64).collect()).collect();
        Table::new(vec![0.02, 1.0, 2.5], vec![1.0, 2.0, 4.0, 10.0], values).unwrap()
    }

    /// The tables of one tristate cell. Kit values stay below 1 ns, where a flat table is no
    /// row fill, and the kit's disable transitions copy its disable delays, as in its files.
    fn tristate(cell: &str, value: f64, disable: Table) -> (Vec<LibertyTable>, Vec<LibertyTable>) {
        let grid = |value| flat(&[0.02, 1.0, 2.5], &[1.0, 2.0, 4.0, 10.0], value);
        let mut ours = Vec::new();
        let mut kit = Vec::new();
        for kind in TABLE_KINDS {
            for (related_pin, timing_type) in [("c2p", "combinational"), ("c2p_en", "three_state_enable")] {
                ours.push(timed(cell, related_pin, timing_type, kind, grid(0.6)));
                kit.push(timed(cell, related_pin, timing_type, kind, grid(value)));
            }
            let released = if kind.starts_with("cell_") { 2.0 } else { 0.3 };
            ours.push(timed(cell, "c2p_en", "three_state_disable", kind, grid(released)));
            kit.push(timed(cell, "c2p_en", "three_state_disable", kind, disable.clone()));
        }
        (ours, kit)
    }

    #[test]
    fn kinds_name_the_cell_where_cells_share_an_arc() {
        let grid = |value| flat(&[0.02, 2.5], &[1.0, 10.0], value);
        let out4ma = |kind, value| kit_table("sg13g2_IOPadOut4mA", "pad", "c2p", kind, grid(value));
        let out16ma = |kind, value| kit_table("sg13g2_IOPadOut16mA", "pad", "c2p", kind, grid(value));

        // At typ both cells have c2p->pad cell_rise and only sg13g2_IOPadOut16mA has cell_fall.
        // At slow only sg13g2_IOPadOut4mA is there.
        let typ_ours = vec![out4ma("cell_rise", 1.1), out16ma("cell_rise", 1.3), out16ma("cell_fall", 1.0)];
        let typ_kit = vec![out16ma("cell_fall", 1.0), out16ma("cell_rise", 1.0), out4ma("cell_rise", 1.0)];
        let slow_ours = vec![out4ma("cell_rise", 1.2)];
        let slow_kit = vec![out4ma("cell_rise", 1.0)];

        for typ_ours in [typ_ours.clone(), typ_ours.into_iter().rev().collect()] {
            let comparison = compare(
                &[("typ".to_string(), typ_ours), ("slow".to_string(), slow_ours.clone())],
                &[("slow".to_string(), slow_kit.clone()), ("typ".to_string(), typ_kit.clone())],
            )
            .unwrap();
            let summary = |corner: &CornerComparison| -> Vec<(String, String)> {
                corner.kinds().unwrap().into_iter().map(|kind| (kind.label, format!("{:.1}", kind.median))).collect()
            };
            assert_eq!(
                summary(&comparison.corners[0]),
                [
                    ("c2p->pad cell_fall".to_string(), "0.0".to_string()),
                    ("sg13g2_IOPadOut16mA c2p->pad cell_rise".to_string(), "30.0".to_string()),
                    ("sg13g2_IOPadOut4mA c2p->pad cell_rise".to_string(), "10.0".to_string()),
                ]
            );
            assert_eq!(summary(&comparison.corners[1]), [("c2p->pad cell_rise".to_string(), "20.0".to_string())]);
        }
    }

    #[test]
    fn kit_tables_without_ours_are_errors_but_for_disable_transitions() {
        let (ours, kit) = tristate("sg13g2_IOPadTriOut16mA", 0.5, stepped(2.04309, 1e-5));
        let listed = |ours: Vec<LibertyTable>| -> Vec<String> {
            let comparison = compare(&[("typ".to_string(), ours)], &[("typ".to_string(), kit.clone())]).unwrap();
            let mut listed: Vec<String> = comparison.corners[0]
                .not_compared
                .iter()
                .map(|table| format!("{} {} {}: {}", table.cell, table.arc, table.kind, table.reason))
                .collect();
            listed.sort();
            listed
        };

        // Our disable transitions or none, the kit's are listed alike.
        let mut without = ours.clone();
        without.retain(|table| !disable_transition(table));
        assert_eq!(without.len(), ours.len() - 2);
        let expected = [
            "sg13g2_IOPadTriOut16mA c2p_en->pad three_state_disable fall_transition: \
             kit fill, a copy of the kit's disable delay of the same edge",
            "sg13g2_IOPadTriOut16mA c2p_en->pad three_state_disable rise_transition: \
             kit fill, a copy of the kit's disable delay of the same edge",
        ];
        assert_eq!(listed(ours.clone()), expected);
        assert_eq!(listed(without), expected);

        // Any other kit table without ours is an error.
        for (timing_type, kind, arc) in [
            ("combinational", "rise_transition", "c2p->pad"),
            ("three_state_enable", "fall_transition", "c2p_en->pad three_state_enable"),
            ("three_state_disable", "cell_fall", "c2p_en->pad three_state_disable"),
        ] {
            let mut fewer = ours.clone();
            fewer.retain(|table| !(table.timing_type == timing_type && table.kind == kind));
            assert_eq!(fewer.len(), ours.len() - 1);
            let error = compare(
                &[("typ".to_string(), ours.clone()), ("slow".to_string(), fewer)],
                &[("typ".to_string(), kit.clone()), ("slow".to_string(), kit.clone())],
            )
            .unwrap_err()
            .to_string();
            assert!(error.starts_with("slow sg13g2_IOPadTriOut16mA"), "{error}");
            assert!(error.contains(&format!(" {arc} {kind}: we have no such table")), "{error}");
        }
    }

    #[test]
    fn kit_tables_of_an_arc_that_our_cell_leaves_out_are_listed() {
        let (ours, kit) = tristate("sg13g2_IOPadInOut30mA", 0.5, stepped(2.04309, 1e-5));
        let mut without = ours.clone();
        without.retain(|table| table.related_pin != "c2p_en");
        assert_eq!(without.len(), 4);
        let comparison = compare(&[("typ".to_string(), without.clone())], &[("typ".to_string(), kit.clone())]).unwrap();
        let listed: Vec<(&str, &str)> =
            comparison.corners[0].not_compared.iter().map(|table| (table.arc.as_str(), table.reason)).collect();
        assert_eq!(listed.len(), 8);
        assert!(listed.iter().all(|(arc, reason)| arc.starts_with("c2p_en->pad") && *reason == LEFT_OUT), "{listed:?}");

        // An arc that the cell has must still be written.
        let mut fewer = without.clone();
        fewer.retain(|table| table.kind != "cell_rise");
        let error = compare(&[("typ".to_string(), fewer)], &[("typ".to_string(), kit.clone())]).unwrap_err();
        assert!(error.to_string().contains("c2p->pad cell_rise: we have no such table"), "{error}");
    }

    #[test]
    fn kit_disable_transition_that_copies_no_delay_of_its_edge_is_an_error() {
        let (ours, kit) = tristate("sg13g2_IOPadTriOut16mA", 0.5, stepped(2.04309, 1e-5));
        let disable = |tables: &[LibertyTable], kind: &str| -> usize {
            tables.iter().position(|table| table.timing_type == "three_state_disable" && table.kind == kind).unwrap()
        };

        // One value off the copy, whether or not we write the transition.
        let mut off = kit.clone();
        let position = disable(&off, "fall_transition");
        off[position].table.values[2][3] += 1e-5;
        let mut without = ours.clone();
        without.retain(|table| !disable_transition(table));
        for ours in [ours.clone(), without] {
            let error =
                compare(&[("typ".to_string(), ours)], &[("typ".to_string(), off.clone())]).unwrap_err().to_string();
            assert!(
                error.contains(
                    "typ sg13g2_IOPadTriOut16mA c2p_en->pad three_state_disable fall_transition: \
                     the kit's table is not a copy of its cell_fall table"
                ),
                "{error}"
            );
        }

        // A rise transition that copies the fall delay.
        let mut crossed = kit.clone();
        let position = disable(&crossed, "cell_rise");
        crossed[position].table = stepped(1.5, 1e-5);
        let error = compare(&[("typ".to_string(), ours)], &[("typ".to_string(), crossed)]).unwrap_err().to_string();
        assert!(error.contains("rise_transition: the kit's table is not a copy of its cell_rise table"), "{error}");
    }

    #[test]
    fn flat_along_load_allows_steps_of_1e_5_either_way() {
        assert!(flat_along_load(&stepped(2.04309, 1e-5)));
        assert!(flat_along_load(&stepped(2.04309, -1e-5)));
        assert!(flat_along_load(&stepped(0.759799, 1e-6)));
        assert!(flat_along_load(&stepped(0.5, 0.0)));
        assert!(!flat_along_load(&stepped(2.04309, 1.001e-5)));
        assert!(!flat_along_load(&stepped(2.04309, -1.001e-5)));

        // One jump in one row, as in the kit's sg13g2_IOPadInOut30mA disable cell_fall.
        let mut jump = stepped(1.92283, 1e-5);
        jump.values[1][1] += 0.02486;
        for value in &mut jump.values[1][2..] {
            *value += 0.02486;
        }
        assert!(!flat_along_load(&jump));

        // Two loads are too few to tell.
        assert!(!flat_along_load(&flat(&[0.02, 1.0, 2.5], &[1.0, 10.0], 2.0)));
        let mut garbled = stepped(2.0, 0.0);
        garbled.values[2][3] = f64::NAN;
        assert!(!flat_along_load(&garbled));
    }

    #[test]
    fn disable_delays_flat_along_the_load_are_kit_fills() {
        let (typ_ours, typ_kit) = tristate("sg13g2_IOPadTriOut16mA", 0.5, stepped(2.04309, 1e-5));
        let (slow_ours, slow_kit) = tristate("sg13g2_IOPadTriOut16mA", 0.5, stepped(3.1, 1.001e-5));
        let comparison = compare(
            &[("typ".to_string(), typ_ours.clone()), ("slow".to_string(), slow_ours)],
            &[("typ".to_string(), typ_kit.clone()), ("slow".to_string(), slow_kit)],
        )
        .unwrap();
        let (typ, slow) = (&comparison.corners[0], &comparison.corners[1]);
        let filled: Vec<String> = typ.load_fills.iter().map(|fill| format!("{} {}", fill.arc, fill.kind)).collect();
        assert_eq!(filled, ["c2p_en->pad three_state_disable cell_rise", "c2p_en->pad three_state_disable cell_fall"]);
        assert!(typ.fills.is_empty());
        assert!(slow.load_fills.is_empty() && slow.fills.is_empty());

        let labels = |corner: &CornerComparison| -> Vec<String> {
            corner
                .kinds()
                .unwrap()
                .into_iter()
                .map(|kind| kind.label)
                .filter(|label| label.contains("disable"))
                .collect()
        };
        assert_eq!(
            labels(typ),
            [
                "c2p_en->pad three_state_disable cell_fall (kit fill)",
                "c2p_en->pad three_state_disable cell_rise (kit fill)"
            ]
        );
        assert_eq!(
            labels(slow),
            ["c2p_en->pad three_state_disable cell_fall", "c2p_en->pad three_state_disable cell_rise"]
        );

        // A combinational table flat along the load is no disable fill.
        let mut ours = typ_ours;
        let mut kit = typ_kit;
        for tables in [&mut ours, &mut kit] {
            tables.retain(|table| table.timing_type == "combinational" && table.kind == "cell_rise");
        }
        kit[0].table = stepped(2.04309, 1e-5);
        let comparison = compare(&[("typ".to_string(), ours)], &[("typ".to_string(), kit)]).unwrap();
        assert!(comparison.corners[0].load_fills.is_empty() && !comparison.corners[0].points[0].fill);
    }

    fn point(kind: &str, cell: &str, fill: bool, error_pct: f64) -> Point {
        Point {
            corner: "typ".to_string(),
            cell: cell.to_string(),
            arc: if cell == "sg13g2_IOPadIn" { "pad->p2c" } else { "c2p->pad" }.to_string(),
            kind: kind.to_string(),
            fill,
            shared_arc: false,
            slew: 0.02,
            load: 1.0,
            ours: 1.0,
            kit: 1.0,
            error_pct,
        }
    }

    #[test]
    fn measured_kinds_past_the_bound_are_findings() {
        let mut points = Vec::new();
        for (kind, fill, errors) in [
            ("cell_rise", false, [10.0, 25.01, 90.0]),
            ("cell_fall", false, [0.0, 25.0, 100.0]),
            ("rise_transition", false, [24.99, 24.99, 24.99]),
            ("fall_transition", true, [300.0, 300.0, 300.0]),
        ] {
            for error in errors {
                points.push(point(kind, "sg13g2_IOPadOut4mA", fill, error));
            }
        }
        let typ = CornerComparison { points, ..corner("typ", &[]) };
        let past: Vec<(String, String)> = typ
            .past_bound(25.0)
            .unwrap()
            .into_iter()
            .map(|kind| (format!("{} {} {}", kind.cell, kind.arc, kind.kind), format!("{:.2}", kind.median)))
            .collect();
        assert_eq!(past, [("sg13g2_IOPadOut4mA c2p->pad cell_rise".to_string(), "25.01".to_string())]);
        assert!(typ.past_bound(0.0).is_err());

        // Two kinds past the bound keep their own medians whichever comes first.
        let rise: Vec<Point> =
            [30.0, 31.0, 29.0].iter().map(|&e| point("cell_rise", "sg13g2_IOPadIn", false, e)).collect();
        let fall: Vec<Point> =
            [40.0, 41.0, 39.0].iter().map(|&e| point("cell_fall", "sg13g2_IOPadIn", false, e)).collect();
        for points in [[rise.clone(), fall.clone()].concat(), [fall, rise].concat().into_iter().rev().collect()] {
            let slow = CornerComparison { points, ..corner("slow", &[]) };
            let past: Vec<(String, f64)> =
                slow.past_bound(25.0).unwrap().into_iter().map(|kind| (kind.label, kind.median)).collect();
            assert_eq!(past, [("pad->p2c cell_fall".to_string(), 40.0), ("pad->p2c cell_rise".to_string(), 30.0)]);
        }
    }

    #[test]
    fn histograms_gather_each_kind_over_cells_and_arcs() {
        let typ = CornerComparison {
            points: vec![
                point("cell_rise", "sg13g2_IOPadIn", true, 4.99),
                point("cell_rise", "sg13g2_IOPadOut4mA", false, 5.0),
                point("cell_rise", "sg13g2_IOPadOut16mA", false, 5.0),
                point("cell_fall", "sg13g2_IOPadIn", false, 0.0),
                point("fall_transition", "sg13g2_IOPadOut4mA", false, 99.99),
                point("fall_transition", "sg13g2_IOPadOut4mA", false, 100.0),
                point("fall_transition", "sg13g2_IOPadOut4mA", true, 2028.0),
            ],
            ..corner("typ", &[])
        };
        let slow = CornerComparison {
            points: vec![point("cell_rise", "sg13g2_IOPadOut4mA", false, 12.0)],
            ..corner("slow", &[])
        };

        let counts = histogram_counts(&typ, 25.0).unwrap();
        let kinds: Vec<&str> = counts.iter().map(|(kind, _, _)| *kind).collect();
        assert_eq!(kinds, TABLE_KINDS);
        let (_, measured, filled) = &counts[0];
        assert_eq!((measured[0], measured[1], filled[0], filled[1]), (0, 2, 1, 0));
        assert_eq!(counts[1].1[0], 1);
        assert_eq!(counts[2].1.iter().chain(&counts[2].2).sum::<usize>(), 0);
        let (_, measured, filled) = &counts[3];
        assert_eq!((measured[19], measured[20], filled[20]), (1, 1, 1));

        let counts = histogram_counts(&slow, 25.0).unwrap();
        assert_eq!((counts[0].1[2], counts[0].1.iter().sum::<usize>()), (1, 1));
        assert_eq!(counts.iter().skip(1).map(|(_, m, f)| m.iter().chain(f).sum::<usize>()).sum::<usize>(), 0);

        // A kind that is not a table kind, or an error that cannot be binned, fails.
        let odd = CornerComparison {
            points: vec![point("cell_sideways", "sg13g2_IOPadIn", false, 1.0)],
            ..corner("typ", &[])
        };
        assert!(histogram_counts(&odd, 25.0).unwrap_err().to_string().contains("cell_sideways"));
        let nan = CornerComparison {
            points: vec![point("cell_rise", "sg13g2_IOPadIn", false, f64::NAN)],
            ..corner("typ", &[])
        };
        assert!(histogram_counts(&nan, 25.0).is_err());
        assert!(histogram_counts(&slow, 0.0).is_err());
    }

    #[test]
    fn report_lists_disable_fills_and_tables_not_compared() {
        let folder = std::env::temp_dir().join(format!("wholepad-kit-compare-disable-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (typ_ours, typ_kit) = tristate("sg13g2_IOPadTriOut16mA", 0.5, stepped(2.04309, 1e-5));
        let (slow_ours, slow_kit) = tristate("sg13g2_IOPadTriOut16mA", 0.7, stepped(3.1, 1.001e-5));
        run(
            &[("typ".to_string(), typ_ours), ("slow".to_string(), slow_ours)],
            &[("typ".to_string(), typ_kit), ("slow".to_string(), slow_kit)],
            &[],
            &folder,
            25.0,
        )
        .unwrap();

        let report = std::fs::read_to_string(folder.join("reports/kit-comparison.md")).unwrap();
        let typ = &report[report.find("## typ").unwrap()..report.find("## slow").unwrap()];
        let slow = &report[report.find("## slow").unwrap()..];
        assert!(typ.contains("tables along the load at this corner"), "{typ}");
        assert!(typ.contains("| sg13g2_IOPadTriOut16mA | c2p_en->pad three_state_disable | cell_fall |\n"), "{typ}");
        assert!(!slow.contains("tables along the load at this corner"), "{slow}");
        assert!(typ.contains("No measured kind exceeds the bound at this corner."), "{typ}");
        assert!(slow.contains("These measured kinds exceed the bound at this corner."), "{slow}");
        for section in [typ, slow] {
            assert!(
                section.contains(
                    "| sg13g2_IOPadTriOut16mA | c2p_en->pad three_state_disable | rise_transition | \
                     kit fill, a copy of the kit's disable delay of the same edge |"
                ),
                "{section}"
            );
        }
        assert!(typ.contains("| c2p_en->pad three_state_disable cell_rise (kit fill) | 12 |"), "{typ}");
        assert!(slow.contains("| c2p_en->pad three_state_disable cell_rise | 12 |"), "{slow}");

        let svg = std::fs::read_to_string(folder.join("reports/kit-comparison-slow.svg")).unwrap();
        for caption in ["cell_rise, 36 points", "cell_fall, 36 points", "rise_transition, 24 points"] {
            assert!(svg.contains(caption), "{caption}: {svg}");
        }
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn kit_disable_delays_are_flat_along_the_load_but_for_one_cell_fall() {
        let corners = kit_corners();
        let comparison = compare(&corners, &corners).unwrap();
        let jumps = ["typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C", "slow_1p35V_3p0V_125C", "fast_1p32V_3p6V_m40C"];
        for corner in &comparison.corners {
            let filled: Vec<String> =
                corner.load_fills.iter().map(|fill| format!("{} {}", fill.cell, fill.kind)).collect();
            let mut expected = Vec::new();
            for cell in ["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"] {
                for kind in ["cell_rise", "cell_fall"] {
                    // One row of these steps by up to 0.025 ns at the second load.
                    let jumped = cell == "sg13g2_IOPadInOut30mA"
                        && kind == "cell_fall"
                        && jumps.contains(&corner.corner.as_str());
                    if !jumped {
                        expected.push(format!("{cell} {kind}"));
                    }
                }
            }
            let mut sorted = filled.clone();
            sorted.sort();
            expected.sort();
            assert_eq!(sorted, expected, "{}", corner.corner);
            assert!(corner.load_fills.iter().all(|fill| fill.arc == "c2p_en->pad three_state_disable"));

            // Every disable transition copies the delay of its edge.
            let copies: Vec<String> =
                corner.not_compared.iter().map(|table| format!("{} {}", table.cell, table.kind)).collect();
            assert_eq!(
                copies,
                [
                    "sg13g2_IOPadTriOut16mA rise_transition",
                    "sg13g2_IOPadTriOut16mA fall_transition",
                    "sg13g2_IOPadInOut30mA rise_transition",
                    "sg13g2_IOPadInOut30mA fall_transition",
                ],
                "{}",
                corner.corner
            );
        }
    }
}
