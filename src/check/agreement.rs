use std::ffi::OsStr;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::views::sdf::{self, Arc, Instance, Kind, OutputEdge, Stated};

/// The script that OpenSTA runs, below the project root.
pub const SCRIPT: &str = "tcl/arc_agreement.tcl";

/// OpenSTA's delays may differ from our SDF values by this much.
pub const BOUND_PS: f64 = 0.5;

/// The two passes of the script: report_dcalc before read_sdf, and again after it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pass {
    Liberty,
    Annotated,
}

/// One arc edge as report_dcalc gives it, in ns and pF.
#[derive(Clone, Debug, PartialEq)]
pub struct Reported {
    pub pass: Pass,
    pub instance: String,
    pub input: String,
    pub output: String,
    pub edge: OutputEdge,
    pub transition: f64,
    pub load: f64,
    pub delay: f64,
    pub slew: f64,
    pub annotated: Option<f64>,
}

fn value(text: &str, prefix: &str) -> Option<Result<f64>> {
    let rest = text.strip_prefix(prefix)?;
    Some(
        rest.trim()
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(|| anyhow!("unparsed line {text:?}")),
    )
}

fn numbers(words: &str) -> bool {
    let mut any = false;
    for word in words.split_whitespace() {
        if word.parse::<f64>().is_err() {
            return false;
        }
        any = true;
    }
    any
}

/// A line of the table that report_dcalc prints: the index_2 header, the rule below it, or
/// a row that starts with its index_1 value.
fn table_line(text: &str) -> bool {
    if let Some(rest) = text.strip_prefix('|') {
        return numbers(rest);
    }
    if let Some(rest) = text.strip_prefix('v') {
        return !rest.trim().is_empty() && rest.trim().chars().all(|c| c == '-');
    }
    match text.split_once('|') {
        Some((index, row)) => numbers(index) && numbers(row),
        None => false,
    }
}

#[derive(Default)]
struct Block {
    edge: Option<(String, OutputEdge, String, OutputEdge)>,
    transition: Option<f64>,
    load: Option<f64>,
    delay: Option<f64>,
    slew: Option<f64>,
    annotated: Option<f64>,
}

/// Reads what tcl/arc_agreement.tcl prints. Any warning, error or line we do not know fails.
pub fn parse(output: &str) -> Result<Vec<Reported>> {
    let mut reported = Vec::new();
    let mut current: Option<(Pass, String, String, String)> = None;
    let mut block: Option<Block> = None;

    let mut finish = |current: &Option<(Pass, String, String, String)>, block: Block| -> Result<()> {
        let (pass, instance, input, output) = current.clone().unwrap();
        let (from, _, to, edge) = block.edge.ok_or_else(|| anyhow!("an arc block of {instance} names no edge"))?;
        let label = format!("{instance} {from} -> {to} {}", edge.opensta());
        ensure!(from == input && to == output, "the report for {instance} {input} -> {output} holds {label}");
        let figure = |value: Option<f64>, name: &str| value.ok_or_else(|| anyhow!("{label} gives no {name}"));
        let entry = Reported {
            pass,
            instance,
            input,
            output,
            edge,
            transition: figure(block.transition, "input_net_transition")?,
            load: figure(block.load, "total_output_net_capacitance")?,
            delay: figure(block.delay, "Delay")?,
            slew: figure(block.slew, "Slew")?,
            annotated: block.annotated,
        };
        match pass {
            Pass::Liberty => ensure!(entry.annotated.is_none(), "{label} is annotated before read_sdf"),
            Pass::Annotated => ensure!(entry.annotated.is_some(), "{label} is not annotated after read_sdf"),
        }
        reported.push(entry);
        Ok(())
    };

    for line in output.lines() {
        let text = line.trim();
        let lower = text.to_ascii_lowercase();
        if lower.contains("warning") || lower.contains("error") {
            bail!("OpenSTA reported {text:?}");
        }
        if text.is_empty() {
            continue;
        }
        if let Some(rest) = text.strip_prefix("arc ") {
            ensure!(block.is_none(), "an arc block is not closed before {text:?}");
            let words: Vec<&str> = rest.split_whitespace().collect();
            let [pass, instance, input, output] = words[..] else { bail!("unparsed line {text:?}") };
            let pass = match pass {
                "liberty" => Pass::Liberty,
                "annotated" => Pass::Annotated,
                _ => bail!("unparsed line {text:?}"),
            };
            current = Some((pass, instance.to_string(), input.to_string(), output.to_string()));
            continue;
        }
        ensure!(current.is_some(), "unparsed line {text:?} before the first arc");
        if text.starts_with("Library: ")
            || text.starts_with("Cell: ")
            || text.starts_with("Arc sense: ")
            || text.starts_with("Arc type: ")
        {
            ensure!(block.is_none(), "unparsed line {text:?} inside an arc block");
            continue;
        }
        let words: Vec<&str> = text.split_whitespace().collect();
        if let [from, from_edge, "->", to, to_edge] = words[..] {
            ensure!(block.is_none(), "an arc block is not closed before {text:?}");
            let marked = |mark: &str| OutputEdge::from_opensta(mark).ok_or_else(|| anyhow!("unparsed line {text:?}"));
            let from_edge = marked(from_edge)?;
            ensure!(matches!(from_edge, OutputEdge::Rise | OutputEdge::Fall), "unparsed line {text:?}");
            block = Some(Block {
                edge: Some((from.to_string(), from_edge, to.to_string(), marked(to_edge)?)),
                ..Block::default()
            });
            continue;
        }
        if text.chars().all(|c| c == '.') {
            let done = block.take().ok_or_else(|| anyhow!("a rule of dots closes no arc block"))?;
            finish(&current, done)?;
            continue;
        }
        let open = block.as_mut().ok_or_else(|| anyhow!("unparsed line {text:?} outside an arc block"))?;
        if text.starts_with("P = ") && text.contains(" V = ") && text.contains(" T = ") {
            continue;
        }
        if let Some(found) = value(text, "------- input_net_transition =") {
            let found = found?;
            match open.transition {
                None => open.transition = Some(found),
                Some(first) => ensure!(first == found, "the slew of one arc is looked up at another transition"),
            }
            continue;
        }
        if let Some(found) = value(text, "|       total_output_net_capacitance =") {
            let found = found?;
            match open.load {
                None => open.load = Some(found),
                Some(first) => ensure!(first == found, "the slew of one arc is looked up at another load"),
            }
            continue;
        }
        if let Some(found) = value(text, "Delay =") {
            ensure!(open.delay.is_none(), "an arc block gives two delays");
            open.delay = Some(found?);
            continue;
        }
        if let Some(found) = value(text, "Slew =") {
            ensure!(open.slew.is_none(), "an arc block gives two slews");
            open.slew = Some(found?);
            continue;
        }
        if let Some(found) = value(text, "Annotated value =") {
            ensure!(open.annotated.is_none(), "an arc block gives two annotated values");
            open.annotated = Some(found?);
            continue;
        }
        let known = ["Table value =", "PVT scale factor =", "Driver waveform slew ="];
        if let Some(found) = known.iter().find_map(|prefix| value(text, prefix)) {
            found?;
            continue;
        }
        if table_line(text) {
            continue;
        }
        bail!("unparsed line {text:?}");
    }
    ensure!(block.is_none(), "the last arc block is not closed");
    Ok(reported)
}

/// One arc edge at one corner, every figure in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Agreement {
    pub corner: String,
    pub arc: String,
    pub edge: OutputEdge,
    pub load: f64,
    pub sdf: f64,
    pub liberty: f64,
    pub annotated: f64,
}

impl Agreement {
    /// The larger of the two differences from our SDF value, in ps. A NaN stays NaN.
    pub fn difference_ps(&self) -> f64 {
        let liberty = (self.liberty - self.sdf).abs();
        let annotated = (self.annotated - self.sdf).abs();
        if liberty.is_nan() || annotated.is_nan() { f64::NAN } else { 1000.0 * liberty.max(annotated) }
    }

    pub fn label(&self) -> String {
        format!("{} {} {}", self.corner, self.arc, self.edge.opensta())
    }
}

/// The agreement with the largest difference. A NaN difference counts as the largest.
pub fn worst(agreements: &[Agreement]) -> Result<&Agreement> {
    super::largest(agreements, Agreement::difference_ps).context("no arc was compared")
}

/// Fails on the worst agreement when it misses the bound, and returns it otherwise.
pub fn gate(agreements: &[Agreement]) -> Result<&Agreement> {
    let worst = worst(agreements)?;
    if !(worst.difference_ps() <= BOUND_PS) {
        bail!(
            "{}: our SDF gives {} ns, OpenSTA's Liberty delay {} ns and its annotated delay {} ns, {:.3} ps apart, past {BOUND_PS} ps",
            worst.label(),
            worst.sdf,
            worst.liberty,
            worst.annotated,
            worst.difference_ps()
        );
    }
    Ok(worst)
}

/// Sets each arc edge of the design beside OpenSTA's two reports. A missing arc, an arc
/// read at another transition than the stated one, or an IOPATH that the design does not
/// have, fails.
pub fn compare(
    corner: &str,
    arcs: &[Arc],
    stated: &[Stated],
    written: &[sdf::Read],
    reported: &[Reported],
) -> Result<Vec<Agreement>> {
    for read in written {
        ensure!(
            arcs.iter()
                .any(|arc| arc.instance == read.instance && arc.input == read.input && arc.output == read.output),
            "the SDF has an IOPATH {} {} -> {} that the design does not",
            read.instance,
            read.input,
            read.output
        );
    }
    let mut agreements = Vec::new();
    for arc in arcs {
        let found: Vec<&sdf::Read> = written
            .iter()
            .filter(|read| read.instance == arc.instance && read.input == arc.input && read.output == arc.output)
            .collect();
        let [read] = found[..] else { bail!("the SDF has {} IOPATHs for {}, not one", found.len(), arc.label()) };
        ensure!(read.cell == arc.cell, "the SDF gives {} as a {}, not a {}", arc.instance, read.cell, arc.cell);
        ensure!(
            read.values.len() == arc.edges().len(),
            "the SDF gives {} values for {}, not {}",
            read.values.len(),
            arc.label(),
            arc.edges().len()
        );
        let transition = stated
            .iter()
            .find(|entry| entry.instance == arc.instance && entry.pin == arc.input && entry.kind == Kind::Transition)
            .map(|entry| entry.value)
            .ok_or_else(|| anyhow!("no transition is stated for {}", arc.label()))?;

        let timed = sdf::timed_edges(arc.edges().len()).unwrap();
        for &edge in timed {
            let position = arc.edges().iter().position(|other| *other == edge).unwrap();
            // OpenSTA reports an arc from a bidirectional pin once from the pin as a load of
            // its net and again from the pin as a driver. The first is the arc a path takes
            // through the net, so we take the first and check its transition.
            let first = |pass: Pass| {
                reported
                    .iter()
                    .find(|entry| {
                        entry.pass == pass
                            && entry.instance == arc.instance
                            && entry.input == arc.input
                            && entry.output == arc.output
                            && entry.edge == edge
                    })
                    .ok_or_else(|| {
                        let pass = if pass == Pass::Liberty { "before" } else { "after" };
                        anyhow!("OpenSTA reports no {} {} {pass} read_sdf", arc.label(), edge.opensta())
                    })
            };
            let (liberty, annotated) = (first(Pass::Liberty)?, first(Pass::Annotated)?);
            for entry in [liberty, annotated] {
                ensure!(
                    (entry.transition - transition).abs() <= 1e-6,
                    "OpenSTA looks up {} {} at {} ns, not the stated {transition} ns",
                    arc.label(),
                    edge.opensta(),
                    entry.transition
                );
            }
            agreements.push(Agreement {
                corner: corner.to_string(),
                arc: arc.label(),
                edge,
                load: liberty.load,
                sdf: read.values[position],
                liberty: liberty.delay,
                annotated: annotated.annotated.unwrap_or(f64::NAN),
            });
        }
    }
    Ok(agreements)
}

/// Runs the script on one corner's Liberty file and SDF and returns what it printed.
pub fn sta(root: &Path, liberty_file: &Path, sdf_file: &Path, arcs: &[Arc]) -> Result<String> {
    for file in [liberty_file, sdf_file] {
        ensure!(file.is_file(), "{} is missing", file.display());
    }
    let list: Vec<String> = arcs.iter().map(|arc| format!("{}/{}/{}", arc.instance, arc.input, arc.output)).collect();
    let cases = root.join(sdf::CASES);
    let (netlist, stated, arcs) = (cases.join(sdf::NETLIST), cases.join(sdf::STATED), list.join(" "));
    super::opensta(
        &root.join(SCRIPT),
        &[
            ("ARC_AGREEMENT_LIBERTY", liberty_file.as_os_str()),
            ("ARC_AGREEMENT_NETLIST", netlist.as_os_str()),
            ("ARC_AGREEMENT_STATED", stated.as_os_str()),
            ("ARC_AGREEMENT_SDF", sdf_file.as_os_str()),
            ("ARC_AGREEMENT_ARCS", OsStr::new(&arcs)),
        ],
    )
}

/// Compares one corner's SDF with OpenSTA on its Liberty file.
pub fn corner(
    root: &Path,
    corner: &str,
    liberty_file: &Path,
    sdf_file: &Path,
    instances: &[Instance],
    stated: &[Stated],
) -> Result<Vec<Agreement>> {
    let arcs = sdf::arcs(instances)?;
    let text = std::fs::read_to_string(sdf_file).with_context(|| format!("cannot read {}", sdf_file.display()))?;
    let written = sdf::parse(&text).with_context(|| format!("{}", sdf_file.display()))?;
    let context = || format!("OpenSTA on {} with {}", sdf_file.display(), liberty_file.display());
    let output = sta(root, liberty_file, sdf_file, &arcs).with_context(context)?;
    let reported = parse(&output).with_context(context)?;
    compare(corner, &arcs, stated, &written, &reported).with_context(context)
}

/// Compares every corner's SDF in build/sdf with OpenSTA, writes the report and fails when
/// an arc misses the bound or a corner cannot be compared. `libraries` pairs each corner
/// with its Liberty file.
pub fn run(root: &Path, build: &Path, libraries: &[(String, PathBuf)], report_path: &Path) -> Result<()> {
    ensure!(!libraries.is_empty(), "no corner to compare");
    let (instances, stated) = sdf::read_cases(root)?;
    let mut agreements = Vec::new();
    let mut failures = Vec::new();
    for (name, liberty_file) in libraries {
        match corner(root, name, liberty_file, &sdf::sdf_path(build, name), &instances, &stated) {
            Ok(found) => agreements.extend(found),
            Err(error) => failures.push((name.clone(), format!("{error:#}"))),
        }
    }
    report(&agreements, &failures, report_path)
}

/// The report is written before a missed bound fails the check.
pub fn report(agreements: &[Agreement], failures: &[(String, String)], path: &Path) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Arc agreement\n")?;
    writeln!(
        text,
        "This report is generated by `cargo run --release -- check` (src/check/agreement.rs). Do not edit it by hand.\n"
    )?;
    writeln!(
        text,
        "The build writes an SDF file per corner for the test design {}/{} at the transitions and loads of {}/{}. \
         OpenSTA reads the corner's Liberty file and the design, sets the same figures, reports every arc delay \
         with report_dcalc, reads the SDF and reports the annotated delays. The load is OpenSTA's, which \
         includes the pad's own capacitance on a three-state pad. The difference is the larger of the two \
         OpenSTA delays' distances from our SDF value, and the bound is {BOUND_PS} ps.\n",
        sdf::CASES,
        sdf::NETLIST,
        sdf::CASES,
        sdf::STATED
    )?;
    writeln!(
        text,
        "| corner | arc | edge | load (pF) | SDF (ns) | Liberty (ns) | annotated (ns) | difference (ps) |\n\
         |---|---|---|---|---|---|---|---|"
    )?;
    for agreement in agreements {
        writeln!(
            text,
            "| {} | {} | {} | {:.6} | {:.6} | {:.6} | {:.6} | {:.3} |",
            agreement.corner,
            agreement.arc,
            agreement.edge.opensta(),
            agreement.load,
            agreement.sdf,
            agreement.liberty,
            agreement.annotated,
            agreement.difference_ps()
        )?;
    }

    let mut missed = Vec::new();
    match gate(agreements) {
        Ok(worst) => writeln!(text, "\nThe worst difference is {:.3} ps, {}.", worst.difference_ps(), worst.label())?,
        Err(error) => {
            match worst(agreements) {
                Ok(worst) => writeln!(
                    text,
                    "\nThe worst difference is {:.3} ps, {}, past the bound.",
                    worst.difference_ps(),
                    worst.label()
                )?,
                Err(_) => writeln!(text, "\nNo arc was compared.")?,
            }
            missed.push(format!("{error:#}"));
        }
    }
    if !failures.is_empty() {
        writeln!(text, "\n## Corners not compared\n")?;
        writeln!(text, "Each of these fails the check.\n")?;
        writeln!(text, "| corner | reason |\n|---|---|")?;
        for (corner, reason) in failures {
            writeln!(text, "| {corner} | {} |", reason.replace('|', "\\|").replace('\n', " "))?;
            missed.push(format!("{corner}: {reason}"));
        }
    }
    super::write_report(path, &text, "arc agreement", &missed)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CORNER: &str = "fast_1p65V_3p6V_m40C";

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    /// What tcl/arc_agreement.tcl printed for the sample library of this corner and the
    /// build's SDF of it, kept as a fixture.
    fn captured() -> String {
        let path = root().join("tests/fixtures/sdf").join(format!("{CORNER}.report.txt"));
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    /// Our SDF of the committed sample library, read back, with the design's arcs and figures.
    fn ours() -> (Vec<Arc>, Vec<Stated>, Vec<sdf::Read>) {
        let (instances, stated) = sdf::read_cases(root()).unwrap();
        let liberty_file = root().join(format!("reports/wholepad_sg13g2_io_{CORNER}.lib"));
        let iopaths = sdf::iopaths_from(&liberty_file, &instances, &stated).unwrap();
        let written = sdf::parse(&sdf::write(CORNER, &[], &liberty_file, &iopaths)).unwrap();
        (sdf::arcs(&instances).unwrap(), stated, written)
    }

    fn compared(output: &str) -> Result<Vec<Agreement>> {
        let (arcs, stated, written) = ours();
        let agreements = compare(CORNER, &arcs, &stated, &written, &parse(output)?)?;
        gate(&agreements)?;
        Ok(agreements)
    }

    fn agreement(arc: &str, sdf: f64, liberty: f64, annotated: f64) -> Agreement {
        Agreement {
            corner: CORNER.to_string(),
            arc: arc.to_string(),
            edge: OutputEdge::Rise,
            load: 5.0,
            sdf,
            liberty,
            annotated,
        }
    }

    #[test]
    fn the_bound_is_half_a_picosecond() {
        for (liberty, annotated, passes) in [
            (1.0006, 1.0, false),
            (0.9994, 1.0, false),
            (1.0, 1.0006, false),
            (1.0, 0.9994, false),
            (1.0004, 1.0, true),
            (0.9996, 1.0, true),
            (1.0, 1.0004, true),
            (1.0, 0.9996, true),
        ] {
            let list = [agreement("out4ma c2p -> pad", 1.0, liberty, annotated)];
            assert_eq!(gate(&list).is_ok(), passes, "Liberty {liberty} ns, annotated {annotated} ns against 1 ns");
        }
        let error = gate(&[agreement("out4ma c2p -> pad", 1.0, 1.0006, 1.0)]).unwrap_err().to_string();
        assert!(error.contains("out4ma c2p -> pad ^") && error.contains("0.600 ps"), "{error}");
    }

    #[test]
    fn the_worst_difference_is_found_in_either_order() {
        let small = agreement("out4ma c2p -> pad", 1.0, 1.0001, 1.0);
        let large = agreement("in pad -> p2c", 1.0, 1.0, 1.0003);
        assert_eq!(gate(&[small.clone(), large.clone()]).unwrap(), &large);
        assert_eq!(gate(&[large.clone(), small.clone()]).unwrap(), &large);

        let over = agreement("triout16ma c2p_en -> pad", 1.0, 0.9993, 1.0);
        for list in [[small.clone(), over.clone()], [over.clone(), small.clone()]] {
            assert!(gate(&list).unwrap_err().to_string().contains("triout16ma c2p_en -> pad"));
        }

        // A NaN must not hide behind a finite difference in either order.
        let missing = agreement("inout30ma pad -> p2c", 1.0, 1.0, f64::NAN);
        assert_eq!(worst(&[small.clone(), missing.clone()]).unwrap().arc, "inout30ma pad -> p2c");
        assert_eq!(worst(&[missing.clone(), small]).unwrap().arc, "inout30ma pad -> p2c");
        assert!(gate(&[missing]).is_err());
        assert!(gate(&[]).is_err());
    }

    #[test]
    fn the_captured_report_agrees_with_our_sdf() {
        let agreements = compared(&captured()).unwrap();
        assert_eq!(agreements.len(), 18);
        let worst = gate(&agreements).unwrap();
        assert!(worst.difference_ps() <= 0.001, "{worst:?}");

        // The three-state pad's own capacitance is in OpenSTA's load on both edges.
        let tri: Vec<&Agreement> =
            agreements.iter().filter(|agreement| agreement.arc == "triout16ma c2p -> pad").collect();
        assert_eq!(tri.len(), 2);
        assert!((tri[0].load - 5.152038).abs() < 1e-6 && (tri[1].load - 5.151907).abs() < 1e-3, "{tri:?}");
    }

    /// The captured report with one change, which must fail naming `expected`.
    fn fails(change: impl Fn(&str) -> String, expected: &str) {
        let text = change(&captured());
        assert_ne!(text, captured(), "the change left the report as it was");
        let error = format!("{:#}", compared(&text).map(|_| ()).unwrap_err());
        assert!(error.contains(expected), "{error:?} does not name {expected:?}");
    }

    #[test]
    fn garbled_or_missing_output_fails() {
        fails(|text| text.replacen("Delay = 2.133140", "Delay = 2.13314A", 1), "unparsed line");
        fails(
            |text| text.replacen("Arc type: combinational", "Arc type: combinational\nslack 0.1", 1),
            "unparsed line",
        );
        fails(|text| format!("Information: design read\n{text}"), "unparsed line");
        fails(|text| text.replacen("Delay = 2.133140\n", "", 1), "gives no Delay");
        let first_slew = captured().lines().find(|line| line.starts_with("Slew = ")).unwrap().to_string();
        fails(|text| text.replacen(&format!("{first_slew}\n"), "", 1), "gives no Slew");
        fails(|text| text.replacen(&first_slew, &format!("{first_slew}\n{first_slew}"), 1), "two slews");
        fails(|text| format!("{text}Warning 190: top.v line 3, module sg13g2_IOPadIn not found.\n"), "not found");
        fails(|text| format!("Error: cannot read file x.sdf\n{text}"), "cannot read");
        fails(|text| text.replacen("Annotated value = 2.133140\n", "", 1), "is not annotated after read_sdf");
        fails(|text| text[..text.len() - 50].to_string(), "not closed");
    }

    #[test]
    fn a_missing_arc_or_other_figures_fail() {
        // The out4ma arc after read_sdf, cut out whole.
        fails(
            |text| {
                let start = text.find("arc annotated out4ma c2p pad").unwrap();
                let end = text.find("arc annotated out16ma c2p pad").unwrap();
                format!("{}{}", &text[..start], &text[end..])
            },
            "no out4ma c2p -> pad ^ after read_sdf",
        );
        fails(|text| text.replacen("c2p_en ^ -> pad Z1", "c2p_en ^ -> pad Z0", 1), "triout16ma c2p_en -> pad Z1");
        fails(
            |text| text.replacen("input_net_transition = 0.300000", "input_net_transition = 0.310000", 2),
            "at 0.31 ns, not the stated 0.3 ns",
        );
        fails(|text| text.replacen("Annotated value = 2.133140", "Annotated value = 2.133740", 1), "0.600 ps");
        fails(|text| text.replacen("arc liberty out4ma c2p pad", "arc liberty out4ma c2p p2c", 1), "holds out4ma");
    }

    #[test]
    fn an_sdf_without_an_arc_or_with_another_fails() {
        let (arcs, stated, written) = ours();
        let reported = parse(&captured()).unwrap();
        let mut fewer = written.clone();
        fewer.remove(0);
        let error = compare(CORNER, &arcs, &stated, &fewer, &reported).unwrap_err().to_string();
        assert!(error.contains("0 IOPATHs for in pad -> p2c"), "{error}");

        let mut more = written.clone();
        more.push(sdf::Read { input: "c2p".to_string(), ..written[0].clone() });
        assert!(compare(CORNER, &arcs, &stated, &more, &reported).is_err());

        let mut short = written.clone();
        short.iter_mut().find(|read| read.values.len() == 6).unwrap().values.truncate(2);
        assert!(compare(CORNER, &arcs, &stated, &short, &reported).is_err());
    }

    #[test]
    fn the_report_lists_every_arc_and_fails_on_a_corner_not_compared() {
        let folder = std::env::temp_dir().join(format!("wholepad-agreement-report-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let file = folder.join("arc-agreement.md");
        let within = [agreement("out4ma c2p -> pad", 1.0, 1.0001, 1.0)];
        report(&within, &[], &file).unwrap();
        let text = std::fs::read_to_string(&file).unwrap();
        assert!(text.contains("| fast_1p65V_3p6V_m40C | out4ma c2p -> pad | ^ | 5.000000 | 1.000000 | 1.000100 |"));

        let failures = [("typ_1p2V_3p3V_25C".to_string(), "build/sdf/typ_1p2V_3p3V_25C.sdf is missing".to_string())];
        let error = report(&within, &failures, &file).unwrap_err().to_string();
        assert!(error.contains("typ_1p2V_3p3V_25C: build/sdf/typ_1p2V_3p3V_25C.sdf is missing"), "{error}");
        assert!(report(&[], &[], &file).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
