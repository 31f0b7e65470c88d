use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::char::cells::{self, TimingType};
use crate::char::library::liberty_path;
use crate::kit::liberty::{self, LibertyTable, PinValue};
use crate::kit::{Corner, extrapolation};

/// The test design and its stated figures, below the project root.
pub const CASES: &str = "tests/cases/sdf";
pub const NETLIST: &str = "top.v";
pub const STATED: &str = "stated.txt";
pub const DESIGN: &str = "top";

pub const COMMAND: &str = "cargo run --release -- build";

pub fn sdf_path(build: &Path, corner: &str) -> PathBuf {
    build.join("sdf").join(format!("{corner}.sdf"))
}

/// The edge at an arc's output, as SDF and OpenSTA name it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum OutputEdge {
    Rise,
    Fall,
    ZeroToZ,
    ZToOne,
    OneToZ,
    ZToZero,
}

impl OutputEdge {
    /// How OpenSTA's report_dcalc marks the edge.
    pub fn opensta(self) -> &'static str {
        match self {
            OutputEdge::Rise => "^",
            OutputEdge::Fall => "v",
            OutputEdge::ZeroToZ => "0Z",
            OutputEdge::ZToOne => "Z1",
            OutputEdge::OneToZ => "1Z",
            OutputEdge::ZToZero => "Z0",
        }
    }

    pub fn from_opensta(mark: &str) -> Option<OutputEdge> {
        EVERY.into_iter().find(|edge| edge.opensta() == mark)
    }

    /// OpenSTA loads 0Z and Z1 with a pin's rise capacitance, and 1Z and Z0 with its fall capacitance.
    pub fn rises(self) -> bool {
        matches!(self, OutputEdge::Rise | OutputEdge::ZeroToZ | OutputEdge::ZToOne)
    }
}

const EVERY: [OutputEdge; 6] = [
    OutputEdge::Rise,
    OutputEdge::Fall,
    OutputEdge::ZeroToZ,
    OutputEdge::ZToOne,
    OutputEdge::OneToZ,
    OutputEdge::ZToZero,
];

/// The values of a combinational IOPATH.
pub const TWO: [OutputEdge; 2] = [OutputEdge::Rise, OutputEdge::Fall];

/// The six-value form in SDF order 01 10 0z z1 1z z0. The enable's values stand in for 01 and 10.
pub const SIX: [OutputEdge; 6] = [
    OutputEdge::Rise,
    OutputEdge::Fall,
    OutputEdge::ZeroToZ,
    OutputEdge::ZToOne,
    OutputEdge::OneToZ,
    OutputEdge::ZToZero,
];

/// The edges OpenSTA times on an IOPATH of this many values.
pub fn timed_edges(count: usize) -> Option<&'static [OutputEdge]> {
    match count {
        2 => Some(&TWO),
        6 => Some(&SIX[2..]),
        _ => None,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// Each pin and its net.
    pub nets: Vec<(String, String)>,
}

impl Instance {
    pub fn net(&self, pin: &str) -> Result<&str> {
        self.nets
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, net)| net.as_str())
            .ok_or_else(|| anyhow!("instance {} connects no pin {pin}", self.name))
    }
}

/// Reads the instances of the test design, a flat module that names every connection.
pub fn read_design(text: &str) -> Result<Vec<Instance>> {
    let mut module = None;
    let mut instances: Vec<Instance> = Vec::new();
    for statement in text.split(';').map(str::trim).filter(|statement| !statement.is_empty()) {
        let first = statement.split_whitespace().next().unwrap_or_default();
        match first {
            "module" => {
                ensure!(module.is_none(), "the netlist holds two modules");
                let name = statement["module".len()..].split('(').next().unwrap_or_default().trim();
                module = Some(name.to_string());
            }
            "input" | "output" | "inout" | "wire" | "endmodule" => {}
            cell if cell.starts_with("sg13g2_") => {
                let instance =
                    read_instance(statement).with_context(|| format!("unreadable instance {statement:?}"))?;
                ensure!(
                    !instances.iter().any(|other| other.name == instance.name),
                    "instance {} appears twice",
                    instance.name
                );
                instances.push(instance);
            }
            _ => bail!("unreadable statement {statement:?}"),
        }
    }
    ensure!(module.as_deref() == Some(DESIGN), "the netlist is not module {DESIGN}");
    ensure!(!instances.is_empty(), "the netlist has no instances");
    Ok(instances)
}

fn read_instance(statement: &str) -> Result<Instance> {
    let (head, rest) = statement.split_once('(').context("no connections")?;
    let words: Vec<&str> = head.split_whitespace().collect();
    let [cell, name] = words[..] else { bail!("not a cell and an instance name") };
    let inner = rest.trim_end().strip_suffix(')').context("no closing parenthesis")?;
    let mut nets = Vec::new();
    for connection in inner.split(',') {
        let (pin, net) = connection
            .trim()
            .strip_prefix('.')
            .and_then(|connection| connection.strip_suffix(')'))
            .and_then(|connection| connection.split_once('('))
            .with_context(|| format!("connection {:?} is not .pin(net)", connection.trim()))?;
        nets.push((pin.trim().to_string(), net.trim().to_string()));
    }
    Ok(Instance { name: name.to_string(), cell: cell.to_string(), nets })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Transition,
    Load,
}

/// A transition in ns that drives an instance pin, or a load in pF on the port of its net.
#[derive(Clone, Debug, PartialEq)]
pub struct Stated {
    pub instance: String,
    pub pin: String,
    pub kind: Kind,
    pub value: f64,
}

pub fn read_stated(text: &str) -> Result<Vec<Stated>> {
    let mut stated: Vec<Stated> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let shown = || format!("line {}: {line:?}", number + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        let [instance, pin, kind, value] = words[..] else { bail!("{} is not instance, pin, kind and value", shown()) };
        let kind = match kind {
            "transition" => Kind::Transition,
            "load" => Kind::Load,
            _ => bail!("{} states neither a transition nor a load", shown()),
        };
        let value: f64 = value.parse().map_err(|_| anyhow!("{} has no number", shown()))?;
        ensure!(value.is_finite() && value > 0.0, "{} is not a positive figure", shown());
        let entry = Stated { instance: instance.to_string(), pin: pin.to_string(), kind, value };
        ensure!(
            !stated
                .iter()
                .any(|other| (&other.instance, &other.pin, other.kind) == (&entry.instance, &entry.pin, kind)),
            "{} states its figure twice",
            shown()
        );
        stated.push(entry);
    }
    Ok(stated)
}

/// One IOPATH: the arcs of a cell from one input pin to one output pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    /// Whether the path holds the three_state_enable and three_state_disable arcs, and so
    /// takes the six-value form.
    pub three_state: bool,
}

impl Arc {
    pub fn edges(&self) -> &'static [OutputEdge] {
        if self.three_state { &SIX } else { &TWO }
    }

    pub fn label(&self) -> String {
        format!("{} {} -> {}", self.instance, self.input, self.output)
    }
}

/// Every IOPATH of the design, from the arcs that we characterise.
pub fn arcs(instances: &[Instance]) -> Result<Vec<Arc>> {
    let mut arcs: Vec<Arc> = Vec::new();
    for instance in instances {
        let cell = cells::characterised(&instance.cell).ok_or_else(|| {
            anyhow!("instance {} is a {}, which we do not characterise", instance.name, instance.cell)
        })?;
        for spec in cell.arcs {
            let same =
                |arc: &Arc| arc.instance == instance.name && arc.input == spec.input && arc.output == spec.output;
            match arcs.iter_mut().find(|arc| same(arc)) {
                Some(arc) => arc.three_state = true,
                None => arcs.push(Arc {
                    instance: instance.name.clone(),
                    cell: instance.cell.clone(),
                    input: spec.input.to_string(),
                    output: spec.output.to_string(),
                    three_state: false,
                }),
            }
        }
        for pin in cell.pins {
            instance.net(pin.name)?;
        }
    }
    Ok(arcs)
}

/// One value of an IOPATH with the figures it was looked up at.
#[derive(Clone, Debug, PartialEq)]
pub struct Delay {
    pub edge: OutputEdge,
    pub transition: f64,
    pub load: f64,
    /// In ns.
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Iopath {
    pub arc: Arc,
    /// In the order of Arc::edges.
    pub delays: Vec<Delay>,
}

fn stated_figure(stated: &[Stated], instance: &str, pin: &str, kind: Kind) -> Result<f64> {
    stated
        .iter()
        .find(|entry| entry.instance == instance && entry.pin == pin && entry.kind == kind)
        .map(|entry| entry.value)
        .ok_or_else(|| {
            anyhow!("no {} is stated for {instance}/{pin}", if kind == Kind::Load { "load" } else { "transition" })
        })
}

/// The capacitance that OpenSTA takes for a pin on the edge: rise_capacitance or
/// fall_capacitance where written, capacitance otherwise, and none where neither is.
fn pin_capacitance(pins: &[PinValue], cell: &str, pin: &str, edge: OutputEdge) -> f64 {
    let attribute = if edge.rises() { "rise_capacitance" } else { "fall_capacitance" };
    let value =
        |name: &str| pins.iter().find(|value| value.cell == cell && value.pin == pin && value.attribute == name);
    value(attribute).or_else(|| value("capacitance")).map(|value| value.value).unwrap_or(0.0)
}

fn table<'a>(tables: &'a [LibertyTable], arc: &Arc, timing_type: TimingType, kind: &str) -> Result<&'a LibertyTable> {
    let found: Vec<&LibertyTable> = tables
        .iter()
        .filter(|table| {
            table.cell == arc.cell
                && table.pin == arc.output
                && table.related_pin == arc.input
                && table.timing_type == timing_type.liberty()
                && table.kind == kind
        })
        .collect();
    match found[..] {
        [table] => Ok(table),
        _ => bail!("{} has {} {} {kind} tables, not one", arc.label(), found.len(), timing_type.liberty()),
    }
}

/// The values of every IOPATH, each looked up at the stated transition of its input and at
/// the load OpenSTA gives its output: the stated load on the port plus the capacitance of
/// every cell pin on the net, the driving pin's own included.
pub fn iopaths(
    instances: &[Instance],
    stated: &[Stated],
    tables: &[LibertyTable],
    pins: &[PinValue],
) -> Result<Vec<Iopath>> {
    for entry in stated {
        let instance = instances
            .iter()
            .find(|instance| instance.name == entry.instance)
            .ok_or_else(|| anyhow!("the design has no instance {} for its stated figure", entry.instance))?;
        instance.net(&entry.pin)?;
    }

    let arcs = arcs(instances)?;
    let mut used = vec![false; stated.len()];
    let mut iopaths = Vec::new();
    for arc in arcs {
        let transition = stated_figure(stated, &arc.instance, &arc.input, Kind::Transition)?;
        let port_load = stated_figure(stated, &arc.instance, &arc.output, Kind::Load)?;
        for (entry, used) in stated.iter().zip(used.iter_mut()) {
            let kind = if entry.kind == Kind::Transition { &arc.input } else { &arc.output };
            *used |= entry.instance == arc.instance && &entry.pin == kind;
        }
        let net =
            instances.iter().find(|instance| instance.name == arc.instance).unwrap().net(&arc.output)?.to_string();

        let mut delays = Vec::new();
        for &edge in arc.edges() {
            let on_net: f64 = instances
                .iter()
                .flat_map(|instance| instance.nets.iter().map(move |(pin, net)| (instance, pin, net)))
                .filter(|(_, _, other)| **other == net)
                .map(|(instance, pin, _)| pin_capacitance(pins, &instance.cell, pin, edge))
                .sum();
            let load = port_load + on_net;
            let (timing_type, kind) = match (arc.three_state, edge) {
                (false, OutputEdge::Rise) => (TimingType::Combinational, "cell_rise"),
                (false, OutputEdge::Fall) => (TimingType::Combinational, "cell_fall"),
                (true, OutputEdge::Rise | OutputEdge::ZToOne) => (TimingType::ThreeStateEnable, "cell_rise"),
                (true, OutputEdge::Fall | OutputEdge::ZToZero) => (TimingType::ThreeStateEnable, "cell_fall"),
                (true, OutputEdge::ZeroToZ) => (TimingType::ThreeStateDisable, "cell_rise"),
                (true, OutputEdge::OneToZ) => (TimingType::ThreeStateDisable, "cell_fall"),
                (false, _) => unreachable!("a combinational IOPATH has rise and fall values only"),
            };
            let found = table(tables, &arc, timing_type, kind)?;
            let what = || format!("{} {} {kind}", arc.label(), timing_type.liberty());
            ensure!(
                found.table.contains(transition, load),
                "{}: transition {transition} ns and load {load} pF lie outside the table",
                what()
            );
            let value = found.table.lookup(transition, load);
            ensure!(
                value > 0.0,
                "{}: the delay at transition {transition} ns and load {load} pF is {value} ns",
                what()
            );
            delays.push(Delay { edge, transition, load, value });
        }
        iopaths.push(Iopath { arc, delays });
    }
    if let Some(position) = used.iter().position(|used| !used) {
        let entry = &stated[position];
        bail!("no arc uses the figure stated for {}/{}", entry.instance, entry.pin);
    }
    Ok(iopaths)
}

/// Delays are written in ns to a millionth, well inside the agreement bound.
fn nanoseconds(ns: f64) -> String {
    format!("{ns:.6}")
}

/// `notes` follow the corner line of the opening comment.
pub fn write(corner: &str, notes: &[String], liberty_file: &Path, iopaths: &[Iopath]) -> String {
    let mut out = String::new();
    let mut lines = vec![
        format!("Generated by `{COMMAND}` (src/views/sdf.rs). Do not edit by hand."),
        format!("Corner {corner}, from {}.", liberty_file.display()),
        format!("The design is {CASES}/{NETLIST} at the transitions and loads of {CASES}/{STATED}."),
        "Each delay is our Liberty table interpolated at the stated input transition and at the load that".to_string(),
        "OpenSTA gives the arc. That load is the stated load on the port plus the capacitance of every".to_string(),
        "cell pin on the net, which for a three-state pad includes its own driver-off capacitance.".to_string(),
        "Rise, 0z and z1 take the rise_capacitance and fall, 1z and z0 the fall_capacitance.".to_string(),
        "c2p_en to pad takes the six-value form 01 10 0z z1 1z z0. z1 and z0 are the".to_string(),
        "three_state_enable cell_rise and cell_fall, 0z and 1z the three_state_disable cell_rise".to_string(),
        "and cell_fall, and 01 and 10 repeat the enable's values.".to_string(),
    ];
    lines.splice(2..2, notes.iter().cloned());
    for line in lines {
        writeln!(out, "// {line}").unwrap();
    }
    out.push_str("(DELAYFILE\n");
    out.push_str("  (SDFVERSION \"3.0\")\n");
    writeln!(out, "  (DESIGN \"{DESIGN}\")").unwrap();
    out.push_str("  (VENDOR \"wholepad\")\n");
    out.push_str("  (PROGRAM \"wholepad\")\n");
    out.push_str("  (DIVIDER /)\n");
    // Icarus 13 ignores the TIMESCALE and reads values in the time unit of the annotated
    // module, which is 1 ns in our models, so we write ns.
    out.push_str("  (TIMESCALE 1ns)\n");

    let mut instances: Vec<(&str, &str)> = Vec::new();
    for iopath in iopaths {
        let key = (iopath.arc.instance.as_str(), iopath.arc.cell.as_str());
        if !instances.contains(&key) {
            instances.push(key);
        }
    }
    for (instance, cell) in instances {
        out.push_str("  (CELL\n");
        writeln!(out, "    (CELLTYPE \"{cell}\")").unwrap();
        writeln!(out, "    (INSTANCE {instance})").unwrap();
        out.push_str("    (DELAY\n      (ABSOLUTE\n");
        for iopath in iopaths.iter().filter(|iopath| iopath.arc.instance == instance) {
            let values: Vec<String> =
                iopath.delays.iter().map(|delay| format!("({})", nanoseconds(delay.value))).collect();
            writeln!(out, "        (IOPATH {} {} {})", iopath.arc.input, iopath.arc.output, values.join(" ")).unwrap();
        }
        out.push_str("      )\n    )\n  )\n");
    }
    out.push_str(")\n");
    out
}

/// Writes build/sdf/CORNER.sdf for each corner from its Liberty file in build/lib.
pub fn write_corners(build: &Path, root: &Path, corners: &[&Corner]) -> Result<()> {
    ensure!(!corners.is_empty(), "no corner is built, so there is no SDF to write");
    let folder = build.join("sdf");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot clear {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let (instances, stated) = read_cases(root)?;
    for corner in corners {
        let liberty_file = liberty_path(build, &corner.name);
        let iopaths = iopaths_from(&liberty_file, &instances, &stated)?;
        let path = sdf_path(build, &corner.name);
        let notes: Vec<String> = extrapolation(corner).into_iter().collect();
        std::fs::write(&path, write(&corner.name, &notes, &liberty_file, &iopaths))
            .with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(())
}

pub fn read_cases(root: &Path) -> Result<(Vec<Instance>, Vec<Stated>)> {
    let read = |name: &str| {
        let path = root.join(CASES).join(name);
        std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))
    };
    let instances = read_design(&read(NETLIST)?).with_context(|| format!("{CASES}/{NETLIST}"))?;
    let stated = read_stated(&read(STATED)?).with_context(|| format!("{CASES}/{STATED}"))?;
    Ok((instances, stated))
}

pub fn iopaths_from(liberty_file: &Path, instances: &[Instance], stated: &[Stated]) -> Result<Vec<Iopath>> {
    let mut names: Vec<&str> = instances.iter().map(|instance| instance.cell.as_str()).collect();
    names.sort();
    names.dedup();
    let tables = liberty::read_tables(liberty_file, &names)?;
    let pins = liberty::read_pins(liberty_file, &names)?;
    iopaths(instances, stated, &tables, &pins).with_context(|| format!("SDF from {}", liberty_file.display()))
}

/// One IOPATH as read back from an SDF file, its values in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Read {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub values: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
enum Node {
    List(Vec<Node>),
    Word(String),
    Quoted(String),
}

fn tokens(text: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let mut chars = text.char_indices().peekable();
    while let Some((at, c)) = chars.next() {
        match c {
            '(' | ')' => tokens.push(c.to_string()),
            '"' => {
                let end = text[at + 1..].find('"').ok_or_else(|| anyhow!("a string is not closed"))?;
                tokens.push(text[at..at + end + 2].to_string());
                while chars.peek().is_some_and(|(next, _)| *next <= at + end + 1) {
                    chars.next();
                }
            }
            '/' if text[at..].starts_with("//") => {
                while chars.peek().is_some_and(|(_, next)| *next != '\n') {
                    chars.next();
                }
            }
            c if c.is_whitespace() => {}
            _ => {
                let end = text[at..]
                    .find(|c: char| c.is_whitespace() || c == '(' || c == ')' || c == '"')
                    .map_or(text.len(), |end| at + end);
                tokens.push(text[at..end].to_string());
                while chars.peek().is_some_and(|(next, _)| *next < end) {
                    chars.next();
                }
            }
        }
    }
    Ok(tokens)
}

fn tree(tokens: &[String]) -> Result<Node> {
    let mut stack: Vec<Vec<Node>> = Vec::new();
    let mut done = None;
    for token in tokens {
        ensure!(done.is_none(), "text follows the DELAYFILE group");
        match token.as_str() {
            "(" => stack.push(Vec::new()),
            ")" => {
                let list = stack.pop().ok_or_else(|| anyhow!("a parenthesis closes nothing"))?;
                match stack.last_mut() {
                    Some(parent) => parent.push(Node::List(list)),
                    None => done = Some(Node::List(list)),
                }
            }
            quoted if quoted.starts_with('"') => {
                let parent = stack.last_mut().ok_or_else(|| anyhow!("a string stands outside any group"))?;
                parent.push(Node::Quoted(quoted.trim_matches('"').to_string()));
            }
            word => {
                let parent = stack.last_mut().ok_or_else(|| anyhow!("{word} stands outside any group"))?;
                parent.push(Node::Word(word.to_string()));
            }
        }
    }
    ensure!(stack.is_empty(), "{} groups are not closed", stack.len());
    done.ok_or_else(|| anyhow!("there is no DELAYFILE group"))
}

fn keyword(node: &Node) -> Option<(&str, &[Node])> {
    match node {
        Node::List(items) => match items.split_first() {
            Some((Node::Word(word), rest)) => Some((word.as_str(), rest)),
            _ => None,
        },
        _ => None,
    }
}

fn word(node: &Node) -> Option<&str> {
    match node {
        Node::Word(word) => Some(word),
        _ => None,
    }
}

fn quoted(node: &Node) -> Option<&str> {
    match node {
        Node::Quoted(text) => Some(text),
        _ => None,
    }
}

/// Reads an SDF file of the form we write and no other, with every value in ns.
pub fn parse(text: &str) -> Result<Vec<Read>> {
    let root = tree(&tokens(text)?)?;
    let (name, items) = keyword(&root).ok_or_else(|| anyhow!("the file is not a DELAYFILE group"))?;
    ensure!(name == "DELAYFILE", "the file is a {name} group, not DELAYFILE");

    let mut scale = None;
    let mut version = None;
    let mut design = None;
    let mut read = Vec::new();
    for item in items {
        let (name, rest) = keyword(item).ok_or_else(|| anyhow!("unreadable entry {item:?}"))?;
        match (name, rest) {
            ("SDFVERSION", [version_node]) => version = quoted(version_node),
            ("DESIGN", [design_node]) => design = quoted(design_node),
            ("VENDOR" | "PROGRAM", [_]) => {}
            ("DIVIDER", [Node::Word(divider)]) if divider == "/" => {}
            ("TIMESCALE", [Node::Word(unit)]) => {
                scale = Some(match unit.as_str() {
                    "1ns" => 1.0,
                    "1ps" => 1e-3,
                    _ => bail!("TIMESCALE {unit} is neither 1ns nor 1ps"),
                })
            }
            ("CELL", _) => {
                let scale = scale.ok_or_else(|| anyhow!("a CELL comes before the TIMESCALE"))?;
                read.extend(cell(rest, scale)?);
            }
            _ => bail!("unreadable entry {name} with {} items", rest.len()),
        }
    }
    ensure!(version == Some("3.0"), "the SDFVERSION is not \"3.0\"");
    ensure!(design == Some(DESIGN), "the DESIGN is not \"{DESIGN}\"");
    ensure!(!read.is_empty(), "the file holds no IOPATH");
    Ok(read)
}

fn cell(items: &[Node], scale: f64) -> Result<Vec<Read>> {
    let [celltype, instance, delay] = items else { bail!("a CELL does not hold CELLTYPE, INSTANCE and DELAY") };
    let cell = match keyword(celltype) {
        Some(("CELLTYPE", [name])) => quoted(name),
        _ => None,
    }
    .ok_or_else(|| anyhow!("a CELL has no CELLTYPE"))?;
    let instance = match keyword(instance) {
        Some(("INSTANCE", [name])) => word(name),
        _ => None,
    }
    .ok_or_else(|| anyhow!("CELL {cell} has no INSTANCE"))?;
    let Some(("DELAY", [absolute])) = keyword(delay) else { bail!("{instance} has no DELAY group") };
    let Some(("ABSOLUTE", paths)) = keyword(absolute) else { bail!("{instance} has no ABSOLUTE group") };

    let mut read = Vec::new();
    for path in paths {
        let Some(("IOPATH", [input, output, values @ ..])) = keyword(path) else {
            bail!("{instance}: an ABSOLUTE entry is not an IOPATH")
        };
        let (Some(input), Some(output)) = (word(input), word(output)) else { bail!("{instance}: unreadable pins") };
        let mut numbers = Vec::new();
        for value in values {
            let number = match value {
                Node::List(items) => match &items[..] {
                    [Node::Word(number)] => number.parse::<f64>().ok().filter(|number| number.is_finite()),
                    _ => None,
                },
                _ => None,
            };
            let number = number.ok_or_else(|| anyhow!("{instance} {input} -> {output}: unreadable value {value:?}"))?;
            numbers.push(number * scale);
        }
        ensure!(
            timed_edges(numbers.len()).is_some(),
            "{instance} {input} -> {output} has {} values, not 2 or 6",
            numbers.len()
        );
        read.push(Read {
            instance: instance.to_string(),
            cell: cell.to_string(),
            input: input.to_string(),
            output: output.to_string(),
            values: numbers,
        });
    }
    Ok(read)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::Table;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    const DESIGN_TEXT: &str = "module top (a, en, p, y, b, ten, q);\n  input a, en, b, ten;\n  inout p, q;\n  \
         output y;\n  sg13g2_IOPadInOut30mA u (.c2p(a), .c2p_en(en), .pad(p),\n    .p2c(y));\n  \
         sg13g2_IOPadTriOut16mA t (.c2p(b), .c2p_en(ten), .pad(q));\nendmodule\n";

    const STATED_TEXT: &str = "# figures\nu c2p transition 0.2\nu pad transition 0.4\nu pad load 5\n\
                               u p2c load 0.1\nt c2p transition 0.25\nt c2p_en transition 0.3\nt pad load 6\n";

    /// Each table's value is base + transition + 10 * load, so every lookup can be worked out.
    fn plane(base: f64) -> Table {
        let index_1 = vec![0.1, 1.0];
        let index_2 = vec![1.0, 10.0];
        let values = index_1.iter().map(|t| index_2.iter().map(|l| base + t + 10.0 * l).collect()).collect();
        Table::new(index_1, index_2, values).unwrap()
    }

    fn small(base: f64) -> Table {
        let index_1 = vec![0.1, 1.0];
        let index_2 = vec![0.05, 0.2];
        let values = index_1.iter().map(|t| index_2.iter().map(|l| base + t + 10.0 * l).collect()).collect();
        Table::new(index_1, index_2, values).unwrap()
    }

    const INOUT: &str = "sg13g2_IOPadInOut30mA";
    const TRIOUT: &str = "sg13g2_IOPadTriOut16mA";

    fn tables() -> Vec<LibertyTable> {
        let entry = |cell: &str, pin: &str, related: &str, timing_type: &str, kind: &str, table: Table| LibertyTable {
            cell: cell.to_string(),
            pin: pin.to_string(),
            related_pin: related.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: "positive_unate".to_string(),
            kind: kind.to_string(),
            table,
        };
        vec![
            entry(INOUT, "pad", "c2p", "combinational", "cell_rise", plane(100.0)),
            entry(INOUT, "pad", "c2p", "combinational", "cell_fall", plane(200.0)),
            entry(INOUT, "p2c", "pad", "combinational", "cell_rise", small(700.0)),
            entry(INOUT, "p2c", "pad", "combinational", "cell_fall", small(800.0)),
            entry(TRIOUT, "pad", "c2p", "combinational", "cell_rise", plane(900.0)),
            entry(TRIOUT, "pad", "c2p", "combinational", "cell_fall", plane(1000.0)),
            entry(TRIOUT, "pad", "c2p_en", "three_state_enable", "cell_rise", plane(300.0)),
            entry(TRIOUT, "pad", "c2p_en", "three_state_enable", "cell_fall", plane(400.0)),
            entry(TRIOUT, "pad", "c2p_en", "three_state_disable", "cell_rise", plane(500.0)),
            entry(TRIOUT, "pad", "c2p_en", "three_state_disable", "cell_fall", plane(600.0)),
        ]
    }

    fn pins() -> Vec<PinValue> {
        let value = |cell: &str, attribute: &'static str, value: f64| PinValue {
            cell: cell.to_string(),
            pin: "pad".to_string(),
            attribute,
            value,
        };
        vec![
            value(INOUT, "capacitance", 0.15),
            value(INOUT, "rise_capacitance", 0.1),
            value(INOUT, "fall_capacitance", 0.2),
            value(TRIOUT, "capacitance", 0.35),
            value(TRIOUT, "rise_capacitance", 0.3),
            value(TRIOUT, "fall_capacitance", 0.4),
        ]
    }

    fn made_up() -> Vec<Iopath> {
        iopaths(&read_design(DESIGN_TEXT).unwrap(), &read_stated(STATED_TEXT).unwrap(), &tables(), &pins()).unwrap()
    }

    #[test]
    fn loads_take_the_pads_own_capacitance_on_each_edge() {
        let iopaths = made_up();
        let labels: Vec<String> = iopaths.iter().map(|iopath| iopath.arc.label()).collect();
        assert_eq!(labels, ["u c2p -> pad", "u pad -> p2c", "t c2p -> pad", "t c2p_en -> pad"]);
        let values: Vec<Vec<f64>> =
            iopaths.iter().map(|iopath| iopath.delays.iter().map(|delay| delay.value).collect()).collect();

        // u/pad takes 5.1 pF rising and 5.2 pF falling, t/pad 6.3 pF and 6.4 pF.
        let expected = [
            vec![100.0 + 0.2 + 51.0, 200.0 + 0.2 + 52.0],
            vec![700.0 + 0.4 + 1.0, 800.0 + 0.4 + 1.0],
            vec![900.0 + 0.25 + 63.0, 1000.0 + 0.25 + 64.0],
            vec![
                300.0 + 0.3 + 63.0,
                400.0 + 0.3 + 64.0,
                500.0 + 0.3 + 63.0,
                300.0 + 0.3 + 63.0,
                600.0 + 0.3 + 64.0,
                400.0 + 0.3 + 64.0,
            ],
        ];
        assert_eq!(values.len(), expected.len());
        for (got, expected) in values.iter().zip(&expected) {
            assert_eq!(got.len(), expected.len());
            for (got, expected) in got.iter().zip(expected) {
                assert!((got - expected).abs() < 1e-9, "{got} against {expected}");
            }
        }
        assert_eq!(iopaths[3].delays.iter().map(|delay| delay.edge).collect::<Vec<_>>(), SIX);
    }

    #[test]
    fn the_written_file_reads_back() {
        let iopaths = made_up();
        let text = write("typ_1p2V_3p3V_25C", &[], Path::new("x.lib"), &iopaths);
        assert!(text.starts_with(&format!("// Generated by `{COMMAND}`")), "{text}");
        assert!(text.contains("(TIMESCALE 1ns)"));
        assert!(text.contains("(IOPATH c2p pad (151.200000) (252.200000))"), "{text}");
        assert!(text.contains("(IOPATH c2p pad (963.250000) (1064.250000))"), "{text}");
        assert!(
            text.contains(
                "(IOPATH c2p_en pad (363.300000) (464.300000) (563.300000) (363.300000) (664.300000) (464.300000))"
            ),
            "{text}"
        );
        let read = parse(&text).unwrap();
        assert_eq!(read.len(), iopaths.len());
        for (read, written) in read.iter().zip(&iopaths) {
            assert_eq!(
                (&read.instance, &read.cell, &read.input, &read.output),
                (&written.arc.instance, &written.arc.cell, &written.arc.input, &written.arc.output)
            );
            assert_eq!(read.values.len(), written.delays.len());
            for (value, delay) in read.values.iter().zip(&written.delays) {
                assert!((value - delay.value).abs() < 1e-6);
            }
        }

        // The same values under a 1ps scale read the same.
        let ps = text.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)").replace("151.200000", "151200");
        assert!((parse(&ps).unwrap()[0].values[0] - 151.2).abs() < 1e-9);
    }

    #[test]
    fn garbled_sdf_fails() {
        let text = write("typ_1p2V_3p3V_25C", &[], Path::new("x.lib"), &made_up());
        for (from, to) in [
            ("(TIMESCALE 1ns)", "(TIMESCALE 10ps)"),
            ("(TIMESCALE 1ns)\n", ""),
            ("(SDFVERSION \"3.0\")", "(SDFVERSION \"2.1\")"),
            ("(DESIGN \"top\")", "(DESIGN \"other\")"),
            ("(151.200000)", "(151.2O0000)"),
            ("(151.200000)", "(151.200000:151.200000:151.200000)"),
            ("(151.200000)", "()"),
            (" (252.200000)", ""),
            (" (664.300000)", ""),
            ("(IOPATH c2p pad", "(IOPATH c2p"),
            ("(ABSOLUTE", "(INCREMENT"),
            ("(INSTANCE u)", ""),
            ("(INSTANCE t)", ""),
        ] {
            assert!(text.contains(from), "{from}");
            let garbled = text.replacen(from, to, 1);
            assert!(parse(&garbled).is_err(), "{from} as {to} was read");
        }
        assert!(parse(&text[..text.len() - 3]).is_err());
        assert!(parse(&format!("{text})")).is_err());
        assert!(parse(&format!("{text}(CELL)")).is_err());
        assert!(parse("").is_err());
    }

    #[test]
    fn figures_outside_a_table_or_delays_below_zero_fail() {
        let design = read_design(DESIGN_TEXT).unwrap();
        let run =
            |stated: &str, tables: &[LibertyTable]| iopaths(&design, &read_stated(stated).unwrap(), tables, &pins());

        // The pad load of 5 pF plus 0.2 pF falling lies inside 1 to 10 pF. Just past 10 pF fails.
        let heavy = STATED_TEXT.replace("u pad load 5", "u pad load 9.81");
        let error = format!("{:#}", run(&heavy, &tables()).unwrap_err());
        assert!(error.contains("u c2p -> pad combinational cell_fall") && error.contains("outside"), "{error}");
        run(&STATED_TEXT.replace("u pad load 5", "u pad load 9.79"), &tables()).unwrap();

        // A transition just past the last index point fails.
        let slow = STATED_TEXT.replace("u pad transition 0.4", "u pad transition 1.001");
        assert!(format!("{:#}", run(&slow, &tables()).unwrap_err()).contains("u pad -> p2c"));
        let slow = STATED_TEXT.replace("t c2p_en transition 0.3", "t c2p_en transition 1.001");
        let error = format!("{:#}", run(&slow, &tables()).unwrap_err());
        assert!(error.contains("t c2p_en -> pad three_state_enable cell_rise") && error.contains("outside"), "{error}");

        // A negative delay, as the pad to p2c rise gives at large transitions, fails.
        let mut negative = tables();
        negative[2].table = small(-702.0);
        let error = format!("{:#}", run(STATED_TEXT, &negative).unwrap_err());
        assert!(error.contains("u pad -> p2c combinational cell_rise") && error.contains("is -"), "{error}");
    }

    #[test]
    fn missing_or_garbled_cases_fail() {
        let design = read_design(DESIGN_TEXT).unwrap();
        let run = |stated: &str| iopaths(&design, &read_stated(stated)?, &tables(), &pins());
        run(STATED_TEXT).unwrap();
        assert!(format!("{:#}", run(&STATED_TEXT.replace("u p2c load 0.1\n", "")).unwrap_err()).contains("u/p2c"));
        assert!(
            format!("{:#}", run(&STATED_TEXT.replace("t c2p_en transition 0.3\n", "")).unwrap_err())
                .contains("no transition is stated for t/c2p_en")
        );
        let unused = run(&format!("{STATED_TEXT}u c2p_en load 1\n")).unwrap_err().to_string();
        assert!(unused.contains("no arc uses the figure stated for u/c2p_en"), "{unused}");
        let unused = run(&format!("{STATED_TEXT}u c2p_en transition 0.3\n")).unwrap_err().to_string();
        assert!(unused.contains("no arc uses the figure stated for u/c2p_en"), "{unused}");
        assert!(run(&format!("{STATED_TEXT}v c2p transition 1\n")).is_err());
        assert!(run(&format!("{STATED_TEXT}u c2p transition 0.3\n")).is_err());
        assert!(run(&STATED_TEXT.replace("0.2", "0.2ns")).is_err());
        assert!(run(&STATED_TEXT.replace("0.2", "-0.2")).is_err());
        assert!(run(&STATED_TEXT.replace("load 5", "slew 5")).is_err());

        let mut missing = tables();
        missing.remove(8);
        let error = iopaths(&design, &read_stated(STATED_TEXT).unwrap(), &missing, &pins()).unwrap_err().to_string();
        assert!(error.contains("t c2p_en -> pad has 0 three_state_disable cell_rise tables"), "{error}");

        assert!(read_design(&DESIGN_TEXT.replace(".pad(p)", ".pad p")).is_err());
        assert!(read_design(&DESIGN_TEXT.replace("module top", "module other")).is_err());
        assert!(read_design(&DESIGN_TEXT.replace("  output y;", "  output y;\n  assign y = a;")).is_err());
        assert!(read_design(&DESIGN_TEXT.replace(" t (", " u (")).is_err());
        let other = read_design(&DESIGN_TEXT.replace("sg13g2_IOPadInOut30mA", "sg13g2_IOPadInOut4mA")).unwrap();
        assert!(arcs(&other).is_err());
        let unconnected = read_design(&DESIGN_TEXT.replace(",\n    .p2c(y)", "")).unwrap();
        assert!(arcs(&unconnected).is_err());
        let unconnected = read_design(&DESIGN_TEXT.replace(".c2p_en(ten), ", "")).unwrap();
        assert!(arcs(&unconnected).is_err());
    }

    #[test]
    fn the_test_design_holds_every_cell_once() {
        let (instances, stated) = read_cases(root()).unwrap();
        let mut held: Vec<&str> = instances.iter().map(|instance| instance.cell.as_str()).collect();
        held.sort();
        let mut library = cells::LIBRARY.to_vec();
        library.sort();
        assert_eq!(held, library);
        let arcs = arcs(&instances).unwrap();
        assert_eq!(arcs.iter().filter(|arc| arc.three_state).count(), 1);
        assert_eq!(arcs.len(), 8);
        assert_eq!(stated.len(), 15);
    }
}
