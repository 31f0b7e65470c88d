use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};

use super::cells::Edge;
use super::decks::{Settings, T_START, corner_values, include_path, ramp_time};
use crate::kit::{Corner, Kit, STDCELL_NETLIST, netlist};
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Outcome};

const TEMPLATE: &str = include_str!("../../templates/path.sp");

/// Autostop ends each run at its output crossing, so the stop time bounds only a run that
/// never crosses, and that run fails for its missing measure.
pub const STOP: f64 = 50e-9;

/// The net of the board load in the netlists of both sides.
pub const BOARD: &str = "board";

/// Verilog constants on a pin, which the transistor-level deck ties to vdd and vss.
pub const TIE_HIGH: &str = "1'b1";
pub const TIE_LOW: &str = "1'b0";

const SUPPLIES: [&str; 4] = ["vss", "vdd", "iovss", "iovdd"];

/// Where a cell's netlist and Liberty come from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Library {
    /// Our pads: the repaired io netlist and our Liberty.
    Pads,
    /// The kit's stdcell netlist and its stdcell Liberty of the corner.
    Stdcells,
}

#[derive(Debug, PartialEq)]
pub struct Instance {
    pub name: &'static str,
    pub cell: &'static str,
    pub library: Library,
    /// Signal pins and their nets. Supply pins take the supply of the same name.
    pub nets: &'static [(&'static str, &'static str)],
}

/// One timing arc of the path, from `input` to `output` of an instance.
#[derive(Debug, PartialEq)]
pub struct Stage {
    pub instance: &'static str,
    pub input: &'static str,
    pub output: &'static str,
    pub inverting: bool,
}

#[derive(Debug, PartialEq)]
pub struct TimedPath {
    /// The Verilog module, its file in the check's netlist folder and the deck names.
    pub name: &'static str,
    pub label: &'static str,
    /// The port that both sides drive, and its transition between the slew thresholds of
    /// our Liberty.
    pub input: &'static str,
    pub input_transition_ns: f64,
    /// The port where the arrival ends, and its load.
    pub output: &'static str,
    pub output_load_pf: f64,
    /// Ports that OpenSTA holds at 1 by case analysis and the deck ties to vdd with a
    /// source, as a design holds a pad's c2p_en through core logic.
    pub held_high: &'static [&'static str],
    pub instances: &'static [Instance],
    pub stages: &'static [Stage],
}

/// A framed path runs from a port through sg13g2_buf_4, a driving pad, the board, a
/// receiving pad and sg13g2_inv_1 to a port.
const FRAMED: [Stage; 4] = [
    Stage { instance: "buffer", input: "A", output: "X", inverting: false },
    Stage { instance: "driver", input: "c2p", output: "pad", inverting: false },
    Stage { instance: "receiver", input: "pad", output: "p2c", inverting: false },
    Stage { instance: "inverter", input: "A", output: "Y", inverting: true },
];

/// A framed path takes a at 0.1 ns and loads y with 0.01 pF.
const fn framed(
    name: &'static str,
    label: &'static str,
    held_high: &'static [&'static str],
    instances: &'static [Instance],
) -> TimedPath {
    TimedPath {
        name,
        label,
        input: "a",
        input_transition_ns: 0.1,
        output: "y",
        output_load_pf: 0.01,
        held_high,
        instances,
        stages: &FRAMED,
    }
}

const BUFFER: Instance =
    Instance { name: "buffer", cell: "sg13g2_buf_4", library: Library::Stdcells, nets: &[("A", "a"), ("X", "c2p")] };
const OUT4MA: Instance = Instance {
    name: "driver",
    cell: "sg13g2_IOPadOut4mA",
    library: Library::Pads,
    nets: &[("c2p", "c2p"), ("pad", BOARD)],
};
const OUT30MA: Instance = Instance {
    name: "driver",
    cell: "sg13g2_IOPadOut30mA",
    library: Library::Pads,
    nets: &[("c2p", "c2p"), ("pad", BOARD)],
};
const RECEIVER: Instance = Instance {
    name: "receiver",
    cell: "sg13g2_IOPadIn",
    library: Library::Pads,
    nets: &[("pad", BOARD), ("p2c", "p2c")],
};
const TRIOUT16MA: Instance = Instance {
    name: "driver",
    cell: "sg13g2_IOPadTriOut16mA",
    library: Library::Pads,
    nets: &[("c2p", "c2p"), ("c2p_en", "en"), ("pad", BOARD)],
};
const RECEIVING_INOUT30MA: Instance = Instance {
    name: "receiver",
    cell: "sg13g2_IOPadInOut30mA",
    library: Library::Pads,
    nets: &[("c2p", TIE_LOW), ("c2p_en", TIE_LOW), ("pad", BOARD), ("p2c", "p2c")],
};
const INVERTER: Instance =
    Instance { name: "inverter", cell: "sg13g2_inv_1", library: Library::Stdcells, nets: &[("A", "p2c"), ("Y", "y")] };

/// The pad paths take c2p at 0.1 ns and load p2c with 0.024 pF, the first point of the
/// pad to p2c grid.
pub const PATHS: [TimedPath; 8] = [
    TimedPath {
        name: "out16ma_in",
        label: "sg13g2_IOPadOut16mA to sg13g2_IOPadIn",
        input: "c2p",
        input_transition_ns: 0.1,
        output: "p2c",
        output_load_pf: 0.024,
        held_high: &[],
        instances: &[
            Instance {
                name: "driver",
                cell: "sg13g2_IOPadOut16mA",
                library: Library::Pads,
                nets: &[("c2p", "c2p"), ("pad", BOARD)],
            },
            RECEIVER,
        ],
        stages: &[
            Stage { instance: "driver", input: "c2p", output: "pad", inverting: false },
            Stage { instance: "receiver", input: "pad", output: "p2c", inverting: false },
        ],
    },
    TimedPath {
        name: "inout30ma",
        label: "sg13g2_IOPadInOut30mA through its pad",
        input: "c2p",
        input_transition_ns: 0.1,
        output: "p2c",
        output_load_pf: 0.024,
        held_high: &[],
        instances: &[Instance {
            name: "io",
            cell: "sg13g2_IOPadInOut30mA",
            library: Library::Pads,
            nets: &[("c2p", "c2p"), ("c2p_en", TIE_HIGH), ("pad", BOARD), ("p2c", "p2c")],
        }],
        stages: &[
            Stage { instance: "io", input: "c2p", output: "pad", inverting: false },
            Stage { instance: "io", input: "pad", output: "p2c", inverting: false },
        ],
    },
    framed(
        "out4ma_in",
        "sg13g2_IOPadOut4mA to sg13g2_IOPadIn between sg13g2_buf_4 and sg13g2_inv_1",
        &[],
        &[BUFFER, OUT4MA, RECEIVER, INVERTER],
    ),
    framed(
        "out4ma_inout30ma",
        "sg13g2_IOPadOut4mA to sg13g2_IOPadInOut30mA between sg13g2_buf_4 and sg13g2_inv_1",
        &[],
        &[BUFFER, OUT4MA, RECEIVING_INOUT30MA, INVERTER],
    ),
    framed(
        "out30ma_in",
        "sg13g2_IOPadOut30mA to sg13g2_IOPadIn between sg13g2_buf_4 and sg13g2_inv_1",
        &[],
        &[BUFFER, OUT30MA, RECEIVER, INVERTER],
    ),
    framed(
        "triout16ma_in",
        "sg13g2_IOPadTriOut16mA with c2p_en held high to sg13g2_IOPadIn between sg13g2_buf_4 and \
         sg13g2_inv_1",
        &["en"],
        &[BUFFER, TRIOUT16MA, RECEIVER, INVERTER],
    ),
    framed(
        "triout16ma_inout30ma",
        "sg13g2_IOPadTriOut16mA with c2p_en held high to sg13g2_IOPadInOut30mA between sg13g2_buf_4 \
         and sg13g2_inv_1",
        &["en"],
        &[BUFFER, TRIOUT16MA, RECEIVING_INOUT30MA, INVERTER],
    ),
    framed(
        "inout30ma_in",
        "sg13g2_IOPadInOut30mA with c2p_en held high to sg13g2_IOPadIn between sg13g2_buf_4 and \
         sg13g2_inv_1",
        &["en"],
        &[
            BUFFER,
            Instance {
                name: "driver",
                cell: "sg13g2_IOPadInOut30mA",
                library: Library::Pads,
                nets: &[("c2p", "c2p"), ("c2p_en", "en"), ("pad", BOARD), ("p2c", "driver_p2c")],
            },
            RECEIVER,
            INVERTER,
        ],
    ),
];

/// A row of the check: one path with one board load, timed at each of its corners.
#[derive(Debug, PartialEq)]
pub struct Row {
    pub path: &'static TimedPath,
    pub board_pf: f64,
    pub corners: &'static [&'static str],
}

const EVERY_CORNER: &[&str] = &[
    "fast_1p32V_3p6V_m40C",
    "fast_1p65V_3p6V_m40C",
    "slow_1p08V_3p0V_125C",
    "slow_1p35V_3p0V_125C",
    "typ_1p2V_3p3V_25C",
    "typ_1p5V_3p3V_25C",
];
const FAST: &[&str] = &["fast_1p32V_3p6V_m40C", "fast_1p65V_3p6V_m40C"];
const SLOW: &[&str] = &["slow_1p08V_3p0V_125C", "slow_1p35V_3p0V_125C"];
const TYPICAL: &[&str] = &["typ_1p2V_3p3V_25C", "typ_1p5V_3p3V_25C"];

/// 5 pF lies inside the kit's c2p to pad grids of both pad path drivers. Each board of a
/// path from sg13g2_IOPadOut4mA is the largest multiple of 0.05 pF at which OpenSTA's rising
/// pad slew stayed within 98% of the receiver's max_transition in our Liberty files before
/// the pad to p2c tables took a driver waveform. The boards stay fixed, so that every
/// Liberty since is judged at the same loads.
pub const ROWS: [Row; 27] = [
    Row { path: &PATHS[0], board_pf: 5.0, corners: EVERY_CORNER },
    Row { path: &PATHS[1], board_pf: 5.0, corners: EVERY_CORNER },
    Row { path: &PATHS[2], board_pf: 5.25, corners: FAST },
    Row { path: &PATHS[2], board_pf: 2.2, corners: &["slow_1p08V_3p0V_125C"] },
    Row { path: &PATHS[2], board_pf: 2.2, corners: &["slow_1p35V_3p0V_125C"] },
    Row { path: &PATHS[2], board_pf: 3.55, corners: &["typ_1p2V_3p3V_25C"] },
    Row { path: &PATHS[2], board_pf: 3.55, corners: &["typ_1p5V_3p3V_25C"] },
    Row { path: &PATHS[3], board_pf: 5.1, corners: FAST },
    Row { path: &PATHS[3], board_pf: 2.05, corners: &["slow_1p08V_3p0V_125C"] },
    Row { path: &PATHS[3], board_pf: 2.05, corners: &["slow_1p35V_3p0V_125C"] },
    Row { path: &PATHS[3], board_pf: 3.45, corners: &["typ_1p2V_3p3V_25C"] },
    Row { path: &PATHS[3], board_pf: 3.45, corners: &["typ_1p5V_3p3V_25C"] },
    // The strongest driver's falling edge lies furthest from the tables' driver waveform at
    // boards midway, on a log scale, between the first load of its grid and the largest
    // board within the receiver's max_transition.
    Row { path: &PATHS[4], board_pf: 7.73, corners: FAST },
    Row { path: &PATHS[4], board_pf: 5.68, corners: SLOW },
    Row { path: &PATHS[4], board_pf: 7.29, corners: TYPICAL },
    // A three-state driver's c2p_en held by case analysis keeps its enable and disable arcs
    // in OpenSTA's graph, which a tied c2p_en removes. Its boards run from 1 pF, where the
    // driven edge is fastest, to 8 pF, where the slowest pad slew comes near the receiver's
    // max_transition.
    Row { path: &PATHS[5], board_pf: 1.0, corners: EVERY_CORNER },
    Row { path: &PATHS[5], board_pf: 3.0, corners: EVERY_CORNER },
    Row { path: &PATHS[5], board_pf: 5.0, corners: EVERY_CORNER },
    Row { path: &PATHS[5], board_pf: 8.0, corners: EVERY_CORNER },
    Row { path: &PATHS[6], board_pf: 1.0, corners: EVERY_CORNER },
    Row { path: &PATHS[6], board_pf: 3.0, corners: EVERY_CORNER },
    Row { path: &PATHS[6], board_pf: 5.0, corners: EVERY_CORNER },
    Row { path: &PATHS[6], board_pf: 8.0, corners: EVERY_CORNER },
    Row { path: &PATHS[7], board_pf: 1.0, corners: EVERY_CORNER },
    Row { path: &PATHS[7], board_pf: 3.0, corners: EVERY_CORNER },
    Row { path: &PATHS[7], board_pf: 5.0, corners: EVERY_CORNER },
    Row { path: &PATHS[7], board_pf: 8.0, corners: EVERY_CORNER },
];

/// The rows of `path` at `corner`, by rising board. The decks of a corner are named by
/// path and board, so no two rows there share both.
pub fn rows_at(path: &TimedPath, corner: &str) -> Result<Vec<&'static Row>> {
    rows_among(&ROWS, path, corner)
}

/// The boards of a path with several rows at each corner, which are the same at every
/// corner, or none for a path with one row at each corner, whose board may differ.
pub fn boards(path: &TimedPath) -> Result<Vec<f64>> {
    boards_among(&ROWS, path)
}

fn boards_among(list: &'static [Row], path: &TimedPath) -> Result<Vec<f64>> {
    let mut found: Option<Vec<f64>> = None;
    for corner in EVERY_CORNER {
        let boards: Vec<f64> = rows_among(list, path, corner)?.iter().map(|row| row.board_pf).collect();
        match &found {
            None => found = Some(boards),
            Some(first) if first.len() != boards.len() => {
                bail!("{} has {} rows at {corner} and {} at {}", path.name, boards.len(), first.len(), EVERY_CORNER[0])
            }
            Some(first) if first.len() > 1 && *first != boards => {
                bail!("{} has other boards at {corner} than at {}", path.name, EVERY_CORNER[0])
            }
            Some(_) => {}
        }
    }
    let found = found.unwrap_or_default();
    Ok(if found.len() > 1 { found } else { Vec::new() })
}

fn rows_among(list: &'static [Row], path: &TimedPath, corner: &str) -> Result<Vec<&'static Row>> {
    let mut rows: Vec<&'static Row> =
        list.iter().filter(|row| row.path.name == path.name && row.corners.contains(&corner)).collect();
    ensure!(!rows.is_empty(), "{} has no row at {corner}", path.name);
    rows.sort_by(|one, other| one.board_pf.total_cmp(&other.board_pf));
    if let Some(pair) = rows.windows(2).find(|pair| pair[0].board_pf == pair[1].board_pf) {
        bail!("{} has two rows with {} pF at {corner}", path.name, pair[0].board_pf);
    }
    Ok(rows)
}

impl TimedPath {
    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances
            .iter()
            .find(|instance| instance.name == name)
            .ok_or_else(|| anyhow!("{} has no {name}", self.name))
    }

    /// The path's cells from one library, each once.
    pub fn cells(&self, library: Library) -> Vec<&'static str> {
        let mut cells: Vec<&str> = self
            .instances
            .iter()
            .filter(|instance| instance.library == library)
            .map(|instance| instance.cell)
            .collect();
        cells.sort();
        cells.dedup();
        cells
    }

    pub fn has_stdcells(&self) -> bool {
        self.instances.iter().any(|instance| instance.library == Library::Stdcells)
    }

    /// The edge at the output port after an edge at the input port.
    pub fn output_edge(&self, edge: Edge) -> Edge {
        self.stages.iter().filter(|stage| stage.inverting).fold(edge, |edge, _| edge.opposite())
    }

    fn net(&self, stage: &Stage, pin: &str) -> Result<&'static str> {
        let instance = self.instance(stage.instance)?;
        let found = instance.nets.iter().find(|(name, _)| *name == pin);
        found.map(|(_, net)| *net).ok_or_else(|| anyhow!("{}: {} has no net on {pin}", self.name, stage.instance))
    }

    /// The stage that drives the board, and the stage that the board drives.
    pub fn board_stages(&self) -> Result<(&Stage, &Stage)> {
        let mut driver = None;
        let mut receiver = None;
        for stage in self.stages {
            if self.net(stage, stage.output)? == BOARD {
                ensure!(driver.is_none(), "{}: two stages drive the board", self.name);
                driver = Some(stage);
            }
            if self.net(stage, stage.input)? == BOARD {
                ensure!(receiver.is_none(), "{}: the board drives two stages", self.name);
                receiver = Some(stage);
            }
        }
        match (driver, receiver) {
            (Some(driver), Some(receiver)) => Ok((driver, receiver)),
            _ => bail!("{}: no stage drives the board or none takes it", self.name),
        }
    }

    /// Instance lines for ngspice, in the port order of each cell's subckt, with the pads'
    /// subckts in `pads` and the stdcells' in `stdcells`.
    pub fn spice_instances(&self, pads: &str, stdcells: &str) -> Result<String> {
        let mut lines = Vec::new();
        for instance in self.instances {
            let text = match instance.library {
                Library::Pads => pads,
                Library::Stdcells => stdcells,
            };
            let mut nodes = Vec::new();
            for port in netlist::ports(text, instance.cell)? {
                let supply = port.to_ascii_lowercase();
                let node = match instance.nets.iter().find(|(pin, _)| *pin == port) {
                    Some((_, TIE_HIGH)) => "vdd".to_string(),
                    Some((_, TIE_LOW)) => "vss".to_string(),
                    Some((_, net)) => net.to_string(),
                    None if SUPPLIES.contains(&supply.as_str()) => supply,
                    None => bail!("{}: port {port} of {} has no net", self.name, instance.cell),
                };
                nodes.push(node);
            }
            lines.push(format!("X{} {} {}", instance.name, nodes.join(" "), instance.cell));
        }
        Ok(lines.join("\n"))
    }
}

/// The netlists that the path decks run on. Each deck includes the whole repaired io
/// netlist, and the kit's stdcell netlist when its path holds stdcells.
pub struct PathNetlists {
    pub repaired: PathBuf,
    pub repaired_text: String,
    pub stdcell_text: String,
}

impl PathNetlists {
    pub fn read(kit: &Kit, repaired: &Path) -> Result<PathNetlists> {
        let read =
            |path: &Path| std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()));
        Ok(PathNetlists {
            repaired: repaired.to_path_buf(),
            repaired_text: read(repaired)?,
            stdcell_text: read(&kit.stdcell_netlist)?,
        })
    }
}

/// The transistor-level run of one row and edge at one corner.
pub fn deck(
    corner: &Corner,
    row: &Row,
    edge: Edge,
    netlists: &PathNetlists,
    settings: &Settings,
    prefix: &str,
) -> Result<Deck> {
    let path = row.path;
    ensure!(
        row.corners.contains(&corner.name.as_str()),
        "{} with {} pF is not timed at {}",
        path.name,
        row.board_pf,
        corner.name
    );
    let name = format!("{prefix}/{}/{}.{}pF.{}", corner.name, path.name, row.board_pf, edge.name());
    let header = &corner.header;
    let output_edge = path.output_edge(edge);
    let input_pct = match edge {
        Edge::Rise => header.input_threshold_pct_rise,
        Edge::Fall => header.input_threshold_pct_fall,
    };
    let output_pct = match output_edge {
        Edge::Rise => header.output_threshold_pct_rise,
        Edge::Fall => header.output_threshold_pct_fall,
    };
    let (v_start, v_end) = match edge {
        Edge::Rise => (0.0, corner.vdd),
        Edge::Fall => (corner.vdd, 0.0),
    };
    let ramp = ramp_time(corner, edge, path.input_transition_ns * 1e-9);

    let mut title = format!(
        "{} from {} {} at {}, {} transition {} ns, board {} pF, {} {} pF",
        path.label,
        path.input,
        edge.name(),
        corner.name,
        path.input,
        path.input_transition_ns,
        row.board_pf,
        path.output,
        path.output_load_pf
    );
    for port in path.held_high {
        title.push_str(&format!(", {port} at vdd"));
    }
    let mut includes = format!(".include {}", include_path(&name, &netlists.repaired));
    if path.has_stdcells() {
        includes.push_str(&format!("\n.include {STDCELL_NETLIST}"));
    }
    let mut values = corner_values(corner, includes, title, settings, STOP);
    values.insert("input", path.input.to_string());
    values.insert("output", path.output.to_string());
    values.insert("v_start", format!("{v_start}"));
    values.insert("v_end", format!("{v_end}"));
    values.insert("t_start", format!("{T_START:e}"));
    values.insert("t_end", format!("{:e}", T_START + ramp));
    let held: String = path.held_high.iter().map(|port| format!("V{port} {port} 0 {}\n", corner.vdd)).collect();
    values.insert("held", held);
    values.insert("instances", path.spice_instances(&netlists.repaired_text, &netlists.stdcell_text)?);
    values.insert("board", BOARD.to_string());
    values.insert("board_load", format!("{}p", row.board_pf));
    values.insert("output_load", format!("{}p", path.output_load_pf));
    values.insert("step", "1p".to_string());
    values.insert("input_mid", format!("{}", corner.vdd * input_pct / 100.0));
    values.insert("output_mid", format!("{}", corner.vdd * output_pct / 100.0));
    values.insert("input_edge", edge.name().to_string());
    values.insert("output_edge", output_edge.name().to_string());
    let expect = vec![format!("t_{}", path.input), format!("t_{}", path.output)];
    Ok(Deck { name, text: render(TEMPLATE, &values)?, expect })
}

/// The arrival at the output port after the input port, in ns.
pub fn spice_arrival(outcome: &Outcome, path: &TimedPath) -> Result<f64> {
    let figure = |name: &str| match outcome.figures.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        Some(value) => bail!("measure {name} is {value}"),
        None => bail!("the run gave no measure {name}"),
    };
    let (input, output) = (figure(&format!("t_{}", path.input))?, figure(&format!("t_{}", path.output))?);
    ensure!(output > input, "{} crossed at {output:e} s, before {} at {input:e} s", path.output, path.input);
    Ok((output - input) * 1e9)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_ngspice_arrival_runs_from_the_input_to_the_output() {
        let pads = &PATHS[0];
        let arrival = spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9), ("t_p2c", 2.75e-9)]), pads).unwrap();
        assert!((arrival - 2.2).abs() < 1e-12, "{arrival}");
        assert!(spice_arrival(&Outcome::measured(&[("t_c2p", 2.75e-9), ("t_p2c", 0.55e-9)]), pads).is_err());
        assert!(spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9), ("t_p2c", 0.55e-9)]), pads).is_err());
        assert!(spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9), ("t_p2c", f64::NAN)]), pads).is_err());
        let error = spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9)]), pads).unwrap_err().to_string();
        assert!(error.contains("t_p2c"), "{error}");

        // A framed path measures its own ports, and the pad pins' figures do not stand in.
        let framed = &PATHS[2];
        let arrival = spice_arrival(&Outcome::measured(&[("t_a", 0.55e-9), ("t_y", 2.05e-9)]), framed).unwrap();
        assert!((arrival - 1.5).abs() < 1e-12, "{arrival}");
        let error = spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9), ("t_p2c", 2.75e-9)]), framed)
            .unwrap_err()
            .to_string();
        assert!(error.contains("t_a"), "{error}");
    }

    const SUBCKTS: &str = ".subckt sg13g2_IOPadOut16mA vss vdd iovss iovdd c2p pad\n.ends\n\
                           .subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad\n.ends\n\
                           .subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad\n.ends\n\
                           .subckt sg13g2_IOPadInOut30mA vss vdd iovss iovdd p2c c2p c2p_en pad\n.ends\n";

    const STDCELLS: &str = ".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n";

    #[test]
    fn instances_follow_each_subckt_port_order() {
        assert_eq!(
            PATHS[0].spice_instances(SUBCKTS, "").unwrap(),
            "Xdriver vss vdd iovss iovdd c2p board sg13g2_IOPadOut16mA\n\
             Xreceiver vss vdd iovss iovdd p2c board sg13g2_IOPadIn"
        );
        assert_eq!(
            PATHS[1].spice_instances(SUBCKTS, "").unwrap(),
            "Xio vss vdd iovss iovdd p2c c2p vdd board sg13g2_IOPadInOut30mA"
        );
        assert_eq!(
            PATHS[3].spice_instances(SUBCKTS, STDCELLS).unwrap(),
            "Xbuffer c2p a vdd vss sg13g2_buf_4\n\
             Xdriver vss vdd iovss iovdd c2p board sg13g2_IOPadOut4mA\n\
             Xreceiver vss vdd iovss iovdd p2c vss vss board sg13g2_IOPadInOut30mA\n\
             Xinverter y p2c vdd vss sg13g2_inv_1"
        );

        // A held port keeps its own net, which the deck's source ties to vdd.
        let tristate = ".subckt sg13g2_IOPadTriOut16mA vss vdd iovss iovdd c2p c2p_en pad\n.ends\n";
        assert_eq!(
            PATHS[5].spice_instances(&format!("{SUBCKTS}{tristate}"), STDCELLS).unwrap(),
            "Xbuffer c2p a vdd vss sg13g2_buf_4\n\
             Xdriver vss vdd iovss iovdd c2p en board sg13g2_IOPadTriOut16mA\n\
             Xreceiver vss vdd iovss iovdd p2c board sg13g2_IOPadIn\n\
             Xinverter y p2c vdd vss sg13g2_inv_1"
        );
        assert_eq!(
            PATHS[7].spice_instances(SUBCKTS, STDCELLS).unwrap().lines().nth(1).unwrap(),
            "Xdriver vss vdd iovss iovdd driver_p2c c2p en board sg13g2_IOPadInOut30mA"
        );

        let extra_port = SUBCKTS.replace("c2p c2p_en pad", "c2p c2p_en pad sense");
        let error = PATHS[1].spice_instances(&extra_port, "").unwrap_err().to_string();
        assert!(error.contains("port sense"), "{error}");
        assert!(PATHS[0].spice_instances(".subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad\n.ends\n", "").is_err());

        // A stdcell is never taken from the io netlist.
        let error = PATHS[2].spice_instances(&format!("{SUBCKTS}{STDCELLS}"), "").unwrap_err().to_string();
        assert!(error.contains("sg13g2_buf_4"), "{error}");
    }

    /// The boards of `path` at `corner`, in pF.
    fn boards_at(path: &TimedPath, corner: &str) -> Vec<f64> {
        rows_at(path, corner).unwrap().iter().map(|row| row.board_pf).collect()
    }

    #[test]
    fn each_path_has_its_rows_at_every_corner() {
        for path in &PATHS {
            let count = boards_at(path, EVERY_CORNER[0]).len();
            for corner in EVERY_CORNER {
                let found = boards_at(path, corner);
                assert_eq!(found.len(), count, "{} at {corner}", path.name);
                assert!(found.iter().all(|&board| board > 0.0), "{} at {corner}", path.name);
            }
            let error = rows_at(path, "typ_1p8V_3p3V_25C").unwrap_err().to_string();
            assert!(error.contains("no row at typ_1p8V_3p3V_25C"), "{error}");
        }
        assert_eq!(boards_at(&PATHS[2], "fast_1p65V_3p6V_m40C"), [5.25]);
        assert_eq!(boards_at(&PATHS[3], "fast_1p32V_3p6V_m40C"), [5.1]);

        // A path with several boards has the same ones at every corner.
        for path in &PATHS[..5] {
            assert!(boards(path).unwrap().is_empty(), "{}", path.name);
        }
        for path in &PATHS[5..] {
            assert_eq!(boards(path).unwrap(), [1.0, 3.0, 5.0, 8.0], "{}", path.name);
        }
    }

    #[test]
    fn rows_come_by_rising_board_and_a_repeated_board_fails() {
        let unsorted: &'static [Row] = Box::leak(Box::new([
            Row { path: &PATHS[5], board_pf: 3.0, corners: EVERY_CORNER },
            Row { path: &PATHS[5], board_pf: 1.0, corners: FAST },
        ]));
        let found: Vec<f64> =
            rows_among(unsorted, &PATHS[5], "fast_1p32V_3p6V_m40C").unwrap().iter().map(|row| row.board_pf).collect();
        assert_eq!(found, [1.0, 3.0]);
        let found: Vec<f64> =
            rows_among(unsorted, &PATHS[5], "typ_1p2V_3p3V_25C").unwrap().iter().map(|row| row.board_pf).collect();
        assert_eq!(found, [3.0]);

        let repeated: &'static [Row] = Box::leak(Box::new([
            Row { path: &PATHS[5], board_pf: 1.0, corners: TYPICAL },
            Row { path: &PATHS[5], board_pf: 1.0, corners: &["typ_1p2V_3p3V_25C"] },
        ]));
        let error = rows_among(repeated, &PATHS[5], "typ_1p2V_3p3V_25C").unwrap_err().to_string();
        assert!(error.contains("two rows with 1 pF at typ_1p2V_3p3V_25C"), "{error}");
        assert!(rows_among(repeated, &PATHS[5], "typ_1p5V_3p3V_25C").is_ok());
    }

    #[test]
    fn several_boards_must_be_the_same_at_every_corner() {
        let every: &'static [Row] = Box::leak(Box::new([
            Row { path: &PATHS[5], board_pf: 3.0, corners: EVERY_CORNER },
            Row { path: &PATHS[5], board_pf: 1.0, corners: EVERY_CORNER },
        ]));
        assert_eq!(boards_among(every, &PATHS[5]).unwrap(), [1.0, 3.0]);

        // One board a corner may differ between corners.
        let one: &'static [Row] = Box::leak(Box::new([
            Row { path: &PATHS[5], board_pf: 3.0, corners: FAST },
            Row { path: &PATHS[5], board_pf: 1.0, corners: SLOW },
            Row { path: &PATHS[5], board_pf: 2.0, corners: TYPICAL },
        ]));
        assert!(boards_among(one, &PATHS[5]).unwrap().is_empty());

        // A second board at some corners only, or another board at one corner, fails.
        let fewer: &'static [Row] = Box::leak(Box::new([
            Row { path: &PATHS[5], board_pf: 1.0, corners: EVERY_CORNER },
            Row { path: &PATHS[5], board_pf: 3.0, corners: SLOW },
        ]));
        let error = boards_among(fewer, &PATHS[5]).unwrap_err().to_string();
        assert!(error.contains("2 rows at slow_1p08V_3p0V_125C and 1 at fast_1p32V_3p6V_m40C"), "{error}");
        let moved: &'static [Row] = Box::leak(Box::new([
            Row { path: &PATHS[5], board_pf: 1.0, corners: EVERY_CORNER },
            Row { path: &PATHS[5], board_pf: 3.0, corners: FAST },
            Row { path: &PATHS[5], board_pf: 4.0, corners: SLOW },
            Row { path: &PATHS[5], board_pf: 3.0, corners: TYPICAL },
        ]));
        let error = boards_among(moved, &PATHS[5]).unwrap_err().to_string();
        assert!(error.contains("other boards at slow_1p08V_3p0V_125C"), "{error}");

        // A corner without a row fails.
        let missing: &'static [Row] = Box::leak(Box::new([Row { path: &PATHS[5], board_pf: 1.0, corners: FAST }]));
        let error = boards_among(missing, &PATHS[5]).unwrap_err().to_string();
        assert!(error.contains("no row at slow_1p08V_3p0V_125C"), "{error}");
    }

    #[test]
    fn edges_and_board_stages_follow_the_stages() {
        for path in &PATHS[..2] {
            assert_eq!((path.output_edge(Edge::Rise), path.output_edge(Edge::Fall)), (Edge::Rise, Edge::Fall));
        }
        for path in &PATHS[2..] {
            assert_eq!((path.output_edge(Edge::Rise), path.output_edge(Edge::Fall)), (Edge::Fall, Edge::Rise));
            let (driver, receiver) = path.board_stages().unwrap();
            assert_eq!(
                (driver.instance, driver.output, receiver.instance, receiver.input),
                ("driver", "pad", "receiver", "pad")
            );
            assert_eq!(path.cells(Library::Stdcells), ["sg13g2_buf_4", "sg13g2_inv_1"]);
        }
        let (driver, receiver) = PATHS[1].board_stages().unwrap();
        assert_eq!((driver.instance, receiver.instance), ("io", "io"));
        assert!(!PATHS[1].has_stdcells() && PATHS[3].has_stdcells());
    }
}
