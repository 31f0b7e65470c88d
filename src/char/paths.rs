use std::path::Path;

use anyhow::{Result, anyhow, bail, ensure};

use super::cells::Edge;
use super::decks::{Settings, T_START, corner_values, include_path, ramp_time};
use crate::kit::{Corner, netlist};
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Outcome};

const TEMPLATE: &str = include_str!("../../templates/path.sp");

/// Both sides of every path take these figures. 5 pF lies inside the kit's c2p to pad
/// grids of both drivers, and 0.024 pF is the first point of the pad to p2c grid.
pub const C2P_TRANSITION_NS: f64 = 0.1;
pub const BOARD_LOAD_PF: f64 = 5.0;
pub const P2C_LOAD_PF: f64 = 0.024;

/// Autostop ends each run at its p2c crossing, so the stop time bounds only a run that
/// never crosses, and that run fails for its missing measure.
pub const STOP: f64 = 50e-9;

/// The net of the board load in the netlists of both sides.
pub const BOARD: &str = "board";

/// A Verilog constant on a pin, which the transistor-level deck ties to vdd.
pub const TIE_HIGH: &str = "1'b1";

const SUPPLIES: [&str; 4] = ["vss", "vdd", "iovss", "iovdd"];

#[derive(Debug)]
pub struct Instance {
    pub name: &'static str,
    pub cell: &'static str,
    /// Signal pins and their nets. Supply pins take the supply of the same name.
    pub nets: &'static [(&'static str, &'static str)],
}

/// One timing arc of the path, from `input` to `output` of an instance.
#[derive(Debug)]
pub struct Stage {
    pub instance: &'static str,
    pub input: &'static str,
    pub output: &'static str,
}

#[derive(Debug)]
pub struct TimedPath {
    /// The Verilog module, its file in NETLISTS and the deck names.
    pub name: &'static str,
    pub label: &'static str,
    pub instances: &'static [Instance],
    pub stages: &'static [Stage],
}

pub const PATHS: [TimedPath; 2] = [
    TimedPath {
        name: "out16ma_in",
        label: "sg13g2_IOPadOut16mA to sg13g2_IOPadIn",
        instances: &[
            Instance { name: "driver", cell: "sg13g2_IOPadOut16mA", nets: &[("c2p", "c2p"), ("pad", BOARD)] },
            Instance { name: "receiver", cell: "sg13g2_IOPadIn", nets: &[("pad", BOARD), ("p2c", "p2c")] },
        ],
        stages: &[
            Stage { instance: "driver", input: "c2p", output: "pad" },
            Stage { instance: "receiver", input: "pad", output: "p2c" },
        ],
    },
    TimedPath {
        name: "inout30ma",
        label: "sg13g2_IOPadInOut30mA through its pad",
        instances: &[Instance {
            name: "io",
            cell: "sg13g2_IOPadInOut30mA",
            nets: &[("c2p", "c2p"), ("c2p_en", TIE_HIGH), ("pad", BOARD), ("p2c", "p2c")],
        }],
        stages: &[
            Stage { instance: "io", input: "c2p", output: "pad" },
            Stage { instance: "io", input: "pad", output: "p2c" },
        ],
    },
];

impl TimedPath {
    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances
            .iter()
            .find(|instance| instance.name == name)
            .ok_or_else(|| anyhow!("{} has no {name}", self.name))
    }

    pub fn cells(&self) -> Vec<&'static str> {
        let mut cells: Vec<&str> = self.instances.iter().map(|instance| instance.cell).collect();
        cells.sort();
        cells.dedup();
        cells
    }

    /// Instance lines for ngspice, in the port order of each cell's subckt.
    pub fn spice_instances(&self, netlist_text: &str) -> Result<String> {
        let mut lines = Vec::new();
        for instance in self.instances {
            let mut nodes = Vec::new();
            for port in netlist::ports(netlist_text, instance.cell)? {
                let node = match instance.nets.iter().find(|(pin, _)| *pin == port) {
                    Some((_, TIE_HIGH)) => "vdd".to_string(),
                    Some((_, net)) => net.to_string(),
                    None if SUPPLIES.contains(&port.as_str()) => port,
                    None => bail!("{}: port {port} of {} has no net", self.name, instance.cell),
                };
                nodes.push(node);
            }
            lines.push(format!("X{} {} {}", instance.name, nodes.join(" "), instance.cell));
        }
        Ok(lines.join("\n"))
    }
}

/// The transistor-level run of one path and edge, on the whole repaired netlist.
pub fn deck(
    corner: &Corner,
    path: &TimedPath,
    edge: Edge,
    repaired: &Path,
    repaired_text: &str,
    settings: &Settings,
    prefix: &str,
) -> Result<Deck> {
    let name = format!("{prefix}/{}/{}.{}", corner.name, path.name, edge.name());
    let header = &corner.header;
    let (c2p_pct, p2c_pct) = match edge {
        Edge::Rise => (header.input_threshold_pct_rise, header.output_threshold_pct_rise),
        Edge::Fall => (header.input_threshold_pct_fall, header.output_threshold_pct_fall),
    };
    let (v_start, v_end) = match edge {
        Edge::Rise => (0.0, corner.vdd),
        Edge::Fall => (corner.vdd, 0.0),
    };
    let ramp = ramp_time(corner, edge, C2P_TRANSITION_NS * 1e-9);

    let title = format!(
        "{} from c2p {} at {}, c2p transition {C2P_TRANSITION_NS} ns, board {BOARD_LOAD_PF} pF, p2c {P2C_LOAD_PF} pF",
        path.label,
        edge.name(),
        corner.name
    );
    let mut values = corner_values(corner, include_path(&name, repaired), title, settings, STOP);
    values.insert("v_start", format!("{v_start}"));
    values.insert("v_end", format!("{v_end}"));
    values.insert("t_start", format!("{T_START:e}"));
    values.insert("t_end", format!("{:e}", T_START + ramp));
    values.insert("instances", path.spice_instances(repaired_text)?);
    values.insert("board", BOARD.to_string());
    values.insert("board_load", format!("{BOARD_LOAD_PF}p"));
    values.insert("p2c_load", format!("{P2C_LOAD_PF}p"));
    values.insert("step", "1p".to_string());
    values.insert("c2p_mid", format!("{}", corner.vdd * c2p_pct / 100.0));
    values.insert("p2c_mid", format!("{}", corner.vdd * p2c_pct / 100.0));
    values.insert("edge", edge.name().to_string());
    Ok(Deck { name, text: render(TEMPLATE, &values)?, expect: ["t_c2p", "t_p2c"].map(String::from).to_vec() })
}

/// The arrival at p2c after c2p, in ns.
pub fn spice_arrival(outcome: &Outcome) -> Result<f64> {
    let figure = |name: &str| match outcome.figures.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        Some(value) => bail!("measure {name} is {value}"),
        None => bail!("the run gave no measure {name}"),
    };
    let (c2p, p2c) = (figure("t_c2p")?, figure("t_p2c")?);
    ensure!(p2c > c2p, "p2c crossed at {p2c:e} s, before c2p at {c2p:e} s");
    Ok((p2c - c2p) * 1e9)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_ngspice_arrival_runs_from_c2p_to_p2c() {
        let arrival = spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9), ("t_p2c", 2.75e-9)])).unwrap();
        assert!((arrival - 2.2).abs() < 1e-12, "{arrival}");
        assert!(spice_arrival(&Outcome::measured(&[("t_c2p", 2.75e-9), ("t_p2c", 0.55e-9)])).is_err());
        assert!(spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9), ("t_p2c", 0.55e-9)])).is_err());
        assert!(spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9), ("t_p2c", f64::NAN)])).is_err());
        let error = spice_arrival(&Outcome::measured(&[("t_c2p", 0.55e-9)])).unwrap_err().to_string();
        assert!(error.contains("t_p2c"), "{error}");
    }

    const SUBCKTS: &str = ".subckt sg13g2_IOPadOut16mA vss vdd iovss iovdd c2p pad\n.ends\n\
                           .subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad\n.ends\n\
                           .subckt sg13g2_IOPadInOut30mA vss vdd iovss iovdd p2c c2p c2p_en pad\n.ends\n";

    #[test]
    fn instances_follow_each_subckt_port_order() {
        assert_eq!(
            PATHS[0].spice_instances(SUBCKTS).unwrap(),
            "Xdriver vss vdd iovss iovdd c2p board sg13g2_IOPadOut16mA\n\
             Xreceiver vss vdd iovss iovdd p2c board sg13g2_IOPadIn"
        );
        assert_eq!(
            PATHS[1].spice_instances(SUBCKTS).unwrap(),
            "Xio vss vdd iovss iovdd p2c c2p vdd board sg13g2_IOPadInOut30mA"
        );

        let extra_port = SUBCKTS.replace("c2p c2p_en pad", "c2p c2p_en pad sense");
        let error = PATHS[1].spice_instances(&extra_port).unwrap_err().to_string();
        assert!(error.contains("port sense"), "{error}");
        assert!(PATHS[0].spice_instances(".subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad\n.ends\n").is_err());
    }
}
