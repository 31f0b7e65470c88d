use std::ffi::OsStr;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use super::agreement::{self, Pass, Reported};
use crate::char::cells::Edge;
use crate::char::cells::{self, CellSpec, TimingType};
use crate::char::decks::{ArcFigures, arc_label};
use crate::char::grid;
use crate::char::library::{Plan, Probe};
use crate::limits::ArcBound;
use crate::views::liberty::number;
use crate::views::sdf::OutputEdge;

/// The script that OpenSTA runs, below the project root.
pub const SCRIPT: &str = "tcl/pad_load.tcl";

/// The cells whose pad drives an arc and carries a capacitance of its own.
pub fn cells() -> Vec<&'static CellSpec> {
    cells::CHARACTERISED.iter().filter(|cell| cell.drives_a_pin_with_capacitance()).collect()
}

/// The instance name of a cell in the design, and the prefix of its ports.
pub fn instance(cell: &CellSpec) -> String {
    cell.name.trim_start_matches("sg13g2_IOPad").to_ascii_lowercase()
}

/// One instance of each cell, each pin on a top-level port of its own.
pub fn netlist(cells: &[&CellSpec]) -> String {
    let mut ports = Vec::new();
    let mut body = String::new();
    for cell in cells {
        let name = instance(cell);
        let mut connections = Vec::new();
        for pin in cell.pins {
            let port = format!("{name}_{}", pin.name);
            writeln!(body, "  {} {port};", pin.direction.liberty()).unwrap();
            connections.push(format!(".{}({port})", pin.name));
            ports.push(port);
        }
        writeln!(body, "  {} {name} ({});", cell.name, connections.join(", ")).unwrap();
    }
    format!("module top ({});\n{body}endmodule\n", ports.join(", "))
}

/// Each driving arc of the pad at two points between grid points, on both edges. They lie
/// in the middle and in the last interval of the input transitions, and both in the first
/// interval of the loads, where the pad's own capacitance is the largest share of the load.
pub fn probes(root: &Path, cells: &[&'static CellSpec]) -> Result<Vec<Probe>> {
    let between = |index: &[f64], k: usize| 0.5 * (index[k] + index[k + 1]);
    let mut probes = Vec::new();
    for &cell in cells {
        for (arc_index, arc) in cell.arcs.iter().enumerate() {
            let driving = matches!(arc.timing_type, TimingType::Combinational | TimingType::ThreeStateEnable);
            if !driving || cell.pin(arc.output).charge.is_none() {
                continue;
            }
            let grid = grid::read(root, cell, arc)?;
            let intervals = grid.index_1.len() - 1;
            let load = between(&grid.index_2, 0);
            for k in [intervals / 2, intervals - 1] {
                for edge in [Edge::Rise, Edge::Fall] {
                    probes.push(Probe { cell, arc: arc_index, edge, slew: between(&grid.index_1, k), load });
                }
            }
        }
    }
    Ok(probes)
}

/// The edge that OpenSTA reports for an arc's output edge.
fn reported_edge(probe: &Probe) -> OutputEdge {
    let enable = probe.cell.arcs[probe.arc].timing_type == TimingType::ThreeStateEnable;
    match (enable, probe.edge) {
        (false, Edge::Rise) => OutputEdge::Rise,
        (false, Edge::Fall) => OutputEdge::Fall,
        (true, Edge::Rise) => OutputEdge::ZToOne,
        (true, Edge::Fall) => OutputEdge::ZToZero,
    }
}

/// Runs the script on the probes and returns what it printed.
pub fn sta(root: &Path, liberty_file: &Path, netlist_file: &Path, probes: &[Probe]) -> Result<String> {
    for file in [liberty_file, netlist_file] {
        ensure!(file.is_file(), "{} is missing", file.display());
    }

    // Each report_dcalc gives both edges, so one entry serves a pair of probes.
    let mut entries: Vec<String> = Vec::new();
    for probe in probes {
        let arc = &probe.cell.arcs[probe.arc];
        let entry = format!("{} {} {} {}", instance(probe.cell), arc.input, number(probe.slew), number(probe.load));
        if !entries.contains(&entry) {
            entries.push(entry);
        }
    }
    let entries = entries.join(";");
    super::opensta(
        &root.join(SCRIPT),
        &[
            ("PAD_LOAD_LIBERTY", liberty_file.as_os_str()),
            ("PAD_LOAD_NETLIST", netlist_file.as_os_str()),
            ("PAD_LOAD_PROBES", OsStr::new(&entries)),
        ],
    )
}

/// One arc edge of one cell at one corner, in ns and pF.
#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub corner: String,
    pub cell: String,
    pub arc: String,
    pub edge: OutputEdge,
    pub transition: f64,
    /// The load outside the cell, as our run and the design's set_load have it.
    pub load: f64,
    /// The load that OpenSTA looks the tables up at.
    pub opensta_load: f64,
    pub opensta_delay: f64,
    pub spice_delay: f64,
    pub opensta_slew: f64,
    pub spice_slew: f64,
}

impl Compared {
    pub fn label(&self) -> String {
        format!("{} {} {} {}", self.corner, self.cell, self.arc, self.edge.opensta())
    }

    pub fn misses(&self, bound: ArcBound) -> bool {
        bound.misses(self.spice_delay, self.opensta_delay) || bound.misses(self.spice_slew, self.opensta_slew)
    }

    /// The larger of the delay's and the slew's distance from ngspice, as a share of what
    /// the bound allows there. A NaN stays NaN.
    pub fn share(&self, bound: ArcBound) -> f64 {
        let share = |reference: f64, value: f64| {
            (value - reference).abs() / (bound.pct / 100.0 * reference.abs()).max(bound.ns)
        };
        let (delay, slew) = (share(self.spice_delay, self.opensta_delay), share(self.spice_slew, self.opensta_slew));
        if delay.is_nan() || slew.is_nan() { f64::NAN } else { delay.max(slew) }
    }
}

/// Sets each probe's ngspice figures beside what OpenSTA reported for it at the probe's
/// transition. A probe that OpenSTA did not report there, or reported twice, fails.
pub fn compare(corner: &str, probes: &[Probe], figures: &[ArcFigures], reported: &[Reported]) -> Result<Vec<Compared>> {
    ensure!(probes.len() == figures.len(), "{} probes but {} ngspice runs", probes.len(), figures.len());
    let mut compared = Vec::new();
    for (probe, spice) in probes.iter().zip(figures) {
        let arc = &probe.cell.arcs[probe.arc];
        let edge = reported_edge(probe);
        let name = instance(probe.cell);
        let label = format!("{corner} {} {} {}", probe.cell.name, arc_label(arc), edge.opensta());
        let mut found = reported.iter().filter(|entry| {
            entry.pass == Pass::Liberty
                && entry.instance == name
                && entry.input == arc.input
                && entry.output == arc.output
                && entry.edge == edge
                && (entry.transition - probe.slew).abs() <= 1e-6
        });
        let entry = match (found.next(), found.next()) {
            (Some(entry), None) => entry,
            (None, _) => bail!("OpenSTA reports no {label} at {} ns", probe.slew),
            (Some(_), Some(_)) => bail!("OpenSTA reports {label} at {} ns twice", probe.slew),
        };
        ensure!(
            entry.load >= probe.load,
            "OpenSTA looks up {label} at {} pF, below the {} pF set on the port",
            entry.load,
            probe.load
        );
        compared.push(Compared {
            corner: corner.to_string(),
            cell: probe.cell.name.to_string(),
            arc: arc_label(arc),
            edge,
            transition: probe.slew,
            load: probe.load,
            opensta_load: entry.load,
            opensta_delay: entry.delay,
            spice_delay: spice.delay,
            opensta_slew: entry.slew,
            spice_slew: spice.transition,
        });
    }
    Ok(compared)
}

/// Runs the probes of one corner in ngspice and in OpenSTA on the corner's Liberty file.
pub fn corner(plan: &Plan, corner: &str, liberty_file: &Path, folder: &Path) -> Result<Vec<Compared>> {
    let written = crate::kit::liberty::cell_names(liberty_file)?;
    let cells: Vec<&'static CellSpec> =
        cells().into_iter().filter(|cell| written.iter().any(|name| name == cell.name)).collect();
    ensure!(!cells.is_empty(), "{} holds no cell whose pad drives and carries a capacitance", liberty_file.display());
    let probes = probes(plan.root, &cells)?;

    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let netlist_file = folder.join("top.v");
    std::fs::write(&netlist_file, netlist(&cells))
        .with_context(|| format!("cannot write {}", netlist_file.display()))?;
    let context = || format!("OpenSTA on {}", liberty_file.display());
    let output = sta(plan.root, liberty_file, &netlist_file, &probes).with_context(context)?;
    let reported = agreement::parse(&output).with_context(context)?;

    let figures = plan.probe(plan.kit.corner(corner)?, &probes, "padload")?;
    compare(corner, &probes, &figures, &reported)
}

/// Compares every corner, writes the report and fails when a figure misses the bound or a
/// corner cannot be compared.
pub fn run(plan: &Plan, bound: ArcBound, libraries: &[(String, PathBuf)], report_path: &Path) -> Result<()> {
    ensure!(!libraries.is_empty(), "no corner to compare");
    let mut compared = Vec::new();
    let mut failures = Vec::new();
    for (name, liberty_file) in libraries {
        match corner(plan, name, liberty_file, &plan.build.join("pad-load").join(name)) {
            Ok(found) => compared.extend(found),
            Err(error) => failures.push((name.clone(), format!("{error:#}"))),
        }
    }
    report(&compared, &failures, bound, report_path)
}

/// The comparison with the largest share of the bound. A NaN counts as the largest.
pub fn worst(compared: &[Compared], bound: ArcBound) -> Result<&Compared> {
    super::largest(compared, |entry| entry.share(bound)).context("no arc was compared")
}

fn percent(reference: f64, value: f64) -> String {
    format!("{:+.2}%", 100.0 * (value - reference) / reference)
}

/// The report is written before a missed bound fails the check.
pub fn report(compared: &[Compared], failures: &[(String, String)], bound: ArcBound, path: &Path) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Pad load\n")?;
    writeln!(
        text,
        "This report is generated by `cargo run --release -- check` (src/check/pad_load.rs). Do not edit it by hand.\n"
    )?;
    writeln!(
        text,
        "OpenSTA adds a driving pad's own capacitance to the load that the design sets on its net, and our \
         Liberty files index the tables of such a pad with that capacitance added. Here OpenSTA reads each \
         corner's Liberty file and a design of one instance of each such cell ({SCRIPT}), sets a transition on \
         the input and a load on the pad's port, and reports each driving arc of the pad with report_dcalc. \
         ngspice runs the same arc edge with the same load outside the cell, in a deck that the build would \
         write for a grid point. The points lie in the middle and last intervals of the input transitions and in \
         the first interval of the loads, where the pad's own share of the load is largest. The bound is the \
         specification's arc bound, {}% or {} ps, on the delay and on the slew.\n",
        number(bound.pct),
        number(bound.ns * 1000.0)
    )?;

    writeln!(
        text,
        "| corner | cell | arc | edge | transition (ns) | load (pF) | OpenSTA load (pF) | OpenSTA delay (ns) | \
         ngspice delay (ns) | error | OpenSTA slew (ns) | ngspice slew (ns) | error | result |"
    )?;
    writeln!(text, "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|")?;
    for entry in compared {
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            entry.corner,
            entry.cell,
            entry.arc,
            entry.edge.opensta(),
            number(entry.transition),
            number(entry.load),
            number(entry.opensta_load),
            number(entry.opensta_delay),
            number(entry.spice_delay),
            percent(entry.spice_delay, entry.opensta_delay),
            number(entry.opensta_slew),
            number(entry.spice_slew),
            percent(entry.spice_slew, entry.opensta_slew),
            if entry.misses(bound) { "FAIL" } else { "PASS" }
        )?;
    }

    let mut problems: Vec<String> = Vec::new();
    match worst(compared, bound) {
        Ok(worst) => {
            writeln!(
                text,
                "\nThe worst figure is at {}, {:.2} of the bound: delay {}, slew {}.",
                worst.label(),
                worst.share(bound),
                percent(worst.spice_delay, worst.opensta_delay),
                percent(worst.spice_slew, worst.opensta_slew)
            )?;
            problems.extend(compared.iter().filter(|entry| entry.misses(bound)).map(|entry| {
                format!(
                    "{}: OpenSTA gives {} ns and {} ns, ngspice {} ns and {} ns, past the arc bound",
                    entry.label(),
                    number(entry.opensta_delay),
                    number(entry.opensta_slew),
                    number(entry.spice_delay),
                    number(entry.spice_slew)
                )
            }));
        }
        Err(_) => {
            writeln!(text, "\nNo arc was compared.")?;
            problems.push("no arc was compared".to_string());
        }
    }
    if !failures.is_empty() {
        writeln!(text, "\n## Corners not compared\n")?;
        writeln!(text, "| corner | reason |\n|---|---|")?;
        for (corner, reason) in failures {
            writeln!(text, "| {corner} | {} |", reason.replace('|', "/").replace('\n', " "))?;
            problems.push(format!("{corner}: {reason}"));
        }
    }

    super::write_report(path, &text, "pad load check failed", &problems)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CORNER: &str = "typ_1p2V_3p3V_25C";

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn tri() -> &'static CellSpec {
        cells::characterised("sg13g2_IOPadTriOut16mA").unwrap()
    }

    fn probe(edge: Edge) -> Probe {
        Probe { cell: tri(), arc: 0, edge, slew: 0.485, load: 1.5 }
    }

    fn reported(edge: OutputEdge, delay: f64, slew: f64) -> Reported {
        Reported {
            pass: Pass::Liberty,
            instance: "triout16ma".to_string(),
            input: "c2p".to_string(),
            output: "pad".to_string(),
            edge,
            transition: 0.485,
            load: 1.66,
            delay,
            slew,
            annotated: None,
        }
    }

    fn figures(delay: f64, transition: f64) -> ArcFigures {
        ArcFigures { delay, transition, last_crossing: 3e-9 }
    }

    fn compared(delay: f64, slew: f64) -> Compared {
        let list = [reported(OutputEdge::Rise, delay, slew)];
        compare(CORNER, &[probe(Edge::Rise)], &[figures(1.0, 0.5)], &list).unwrap().remove(0)
    }

    const BOUND: ArcBound = ArcBound { pct: 5.0, ns: 0.002 };

    #[test]
    fn the_cells_are_every_pad_but_the_receiver() {
        let names: Vec<&str> = cells().iter().map(|cell| cell.name).collect();
        assert_eq!(cells::LIBRARY[0], "sg13g2_IOPadIn");
        assert_eq!(names, cells::LIBRARY[1..]);
    }

    #[test]
    fn each_driving_arc_is_probed_between_grid_points_on_both_edges() {
        let probes = probes(root(), &cells()).unwrap();
        assert_eq!(probes.len(), 24);
        for probe in &probes {
            let arc = &probe.cell.arcs[probe.arc];
            assert_ne!(arc.timing_type, TimingType::ThreeStateDisable);
            let grid = grid::read(root(), probe.cell, arc).unwrap();
            assert!(!grid.index_1.contains(&probe.slew) && !grid.index_2.contains(&probe.load), "{probe:?}");
            assert!(grid.index_2[0] < probe.load && probe.load < grid.index_2[1], "{probe:?}");
        }
        let tri: Vec<&Probe> = probes.iter().filter(|probe| probe.cell.name == "sg13g2_IOPadTriOut16mA").collect();
        let slews: Vec<f64> = tri[..4].iter().map(|probe| probe.slew).collect();
        assert_eq!(slews, [0.485, 0.485, 1.88, 1.88]);
        assert!(tri[..4].iter().all(|probe| probe.arc == 0 && probe.load == 1.5));
        assert_eq!((tri[0].edge, tri[1].edge), (Edge::Rise, Edge::Fall));
    }

    #[test]
    fn the_design_puts_each_pin_on_a_port_of_its_own() {
        let text = netlist(&cells());
        assert!(text.starts_with("module top (out4ma_c2p, out4ma_pad, out16ma_c2p,"), "{text}");
        assert!(text.contains("triout16ma_c2p, triout16ma_c2p_en, triout16ma_pad, inout30ma_c2p,"), "{text}");
        assert!(
            text.contains("  inout out4ma_pad;\n  sg13g2_IOPadOut4mA out4ma (.c2p(out4ma_c2p), .pad(out4ma_pad));\n"),
            "{text}"
        );
        assert!(text.contains("  inout triout16ma_pad;\n"), "{text}");
        assert!(text.contains("  output inout30ma_p2c;\n"), "{text}");
        assert!(
            text.contains(
                "  sg13g2_IOPadTriOut16mA triout16ma (.c2p(triout16ma_c2p), .c2p_en(triout16ma_c2p_en), \
                 .pad(triout16ma_pad));\n"
            ),
            "{text}"
        );
    }

    #[test]
    fn the_bound_holds_on_delay_and_slew_just_short_of_five_percent() {
        assert!(!compared(1.0499, 0.5).misses(BOUND));
        assert!(compared(1.0501, 0.5).misses(BOUND));
        assert!(compared(0.9499, 0.5).misses(BOUND));
        assert!(!compared(1.0, 0.5249).misses(BOUND));
        assert!(compared(1.0, 0.5251).misses(BOUND));
        assert!(compared(1.0, 0.4749).misses(BOUND));
        assert!(compared(1.0, f64::NAN).misses(BOUND));
    }

    #[test]
    fn the_worst_share_is_found_in_either_order() {
        let (small, large) = (compared(1.01, 0.5), compared(1.0, 0.52));
        assert!((large.share(BOUND) - 0.8).abs() < 1e-9);
        assert_eq!(worst(&[small.clone(), large.clone()], BOUND).unwrap(), &large);
        assert_eq!(worst(&[large.clone(), small.clone()], BOUND).unwrap(), &large);

        let missing = compared(f64::NAN, 0.5);
        assert!(worst(&[small.clone(), missing.clone()], BOUND).unwrap().share(BOUND).is_nan());
        assert!(worst(&[missing, small], BOUND).unwrap().share(BOUND).is_nan());
        assert!(worst(&[], BOUND).is_err());
    }

    #[test]
    fn a_probe_that_opensta_leaves_out_or_reports_elsewhere_fails() {
        let probes = [probe(Edge::Rise), probe(Edge::Fall)];
        let spice = [figures(1.0, 0.5), figures(0.9, 0.6)];
        let rise = reported(OutputEdge::Rise, 1.0, 0.5);
        let fall = reported(OutputEdge::Fall, 0.9, 0.6);
        let error = |list: &[Reported]| format!("{:#}", compare(CORNER, &probes, &spice, list).unwrap_err());

        let found = compare(CORNER, &probes, &spice, &[fall.clone(), rise.clone()]).unwrap();
        assert_eq!((found[0].edge, found[1].edge), (OutputEdge::Rise, OutputEdge::Fall));
        assert_eq!((found[1].opensta_delay, found[1].spice_slew), (0.9, 0.6));

        assert!(error(std::slice::from_ref(&rise)).contains("reports no"));
        assert!(error(&[rise.clone(), fall.clone(), rise.clone()]).contains("twice"));
        let elsewhere = Reported { transition: 0.49, ..rise.clone() };
        assert!(
            error(&[elsewhere, fall.clone()])
                .contains("reports no typ_1p2V_3p3V_25C sg13g2_IOPadTriOut16mA c2p-pad ^ at 0.485 ns")
        );
        let light = Reported { load: 1.4, ..rise.clone() };
        assert!(error(&[light, fall.clone()]).contains("below the 1.5 pF"));
        let enable = Reported { edge: OutputEdge::ZToOne, ..rise };
        assert!(error(&[enable, fall]).contains("reports no"));
        assert!(compare(CORNER, &probes, &spice[..1], &[]).is_err());
    }

    #[test]
    fn a_miss_or_a_corner_not_compared_fails_after_the_report_is_written() {
        let folder = std::env::temp_dir().join(format!("wholepad-pad-load-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("pad-load.md");

        report(&[compared(1.01, 0.5)], &[], BOUND, &path).unwrap();
        assert!(std::fs::read_to_string(&path).unwrap().contains("0.20 of the bound"));

        let error = report(&[compared(1.06, 0.5)], &[], BOUND, &path).unwrap_err().to_string();
        assert!(error.contains("past the arc bound"), "{error}");
        assert!(std::fs::read_to_string(&path).unwrap().contains("| FAIL |"));

        let failures = [("slow_1p08V_3p0V_125C".to_string(), "sta exited".to_string())];
        let error = report(&[compared(1.01, 0.5)], &failures, BOUND, &path).unwrap_err().to_string();
        assert!(error.contains("slow_1p08V_3p0V_125C: sta exited"), "{error}");
        assert!(std::fs::read_to_string(&path).unwrap().contains("## Corners not compared"));

        assert!(report(&[], &[], BOUND, &path).unwrap_err().to_string().contains("no arc was compared"));
        std::fs::remove_dir_all(folder).unwrap();
    }
}
