use super::decks::Edge;
use crate::views::liberty::Direction;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Supply {
    Core,
    Pad,
}

impl Supply {
    pub fn power(self) -> &'static str {
        match self {
            Supply::Core => "vdd",
            Supply::Pad => "iovdd",
        }
    }

    pub fn ground(self) -> &'static str {
        match self {
            Supply::Core => "vss",
            Supply::Pad => "iovss",
        }
    }
}

#[derive(Debug)]
pub struct PinSpec {
    pub name: &'static str,
    pub direction: Direction,
    pub function: Option<&'static str>,
    pub supply: Supply,
    pub is_pad: bool,
    /// Whether we measure and write the pin's capacitance.
    pub capacitance: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
}

impl TimingType {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
}

impl TimingSense {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
        }
    }
}

#[derive(Debug)]
pub struct ArcSpec {
    pub input: &'static str,
    pub output: &'static str,
    pub timing_type: TimingType,
    pub timing_sense: TimingSense,
    /// The input edge behind the output's rise tables (cell_rise, rise_transition).
    pub rise: Edge,
    /// The input edge behind the output's fall tables.
    pub fall: Edge,
}

impl ArcSpec {
    pub const fn buffer(input: &'static str, output: &'static str) -> ArcSpec {
        ArcSpec {
            input,
            output,
            timing_type: TimingType::Combinational,
            timing_sense: TimingSense::PositiveUnate,
            rise: Edge::Rise,
            fall: Edge::Fall,
        }
    }

    pub fn input_edge(&self, output: Edge) -> Edge {
        match output {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
}

#[derive(Debug)]
pub struct CellSpec {
    pub name: &'static str,
    pub pins: &'static [PinSpec],
    pub arcs: &'static [ArcSpec],
}

impl CellSpec {
    pub fn pin(&self, name: &str) -> &PinSpec {
        self.pins.iter().find(|pin| pin.name == name).expect("arc names a pin of its cell")
    }
}

/// Every pad of the library, built or not.
pub const LIBRARY: [&str; 6] = [
    "sg13g2_IOPadIn",
    "sg13g2_IOPadOut4mA",
    "sg13g2_IOPadOut16mA",
    "sg13g2_IOPadOut30mA",
    "sg13g2_IOPadTriOut16mA",
    "sg13g2_IOPadInOut30mA",
];

/// Which of these cells a corner's library holds is known only from that corner's build,
/// and its Liberty file lists them.
// pad is inout in every view of the kit, so it is inout here too. The pad of an output
// cell carries no capacitance, because its tables take the load outside the cell. The
// pad's own charge is already in every delay, and OpenSTA would count it twice.
pub const CHARACTERISED: [CellSpec; 2] = [
    CellSpec {
        name: "sg13g2_IOPadIn",
        pins: &[
            PinSpec {
                name: "pad",
                direction: Direction::Inout,
                function: None,
                supply: Supply::Pad,
                is_pad: true,
                capacitance: true,
            },
            PinSpec {
                name: "p2c",
                direction: Direction::Output,
                function: Some("pad"),
                supply: Supply::Core,
                is_pad: false,
                capacitance: false,
            },
        ],
        arcs: &[ArcSpec::buffer("pad", "p2c")],
    },
    CellSpec {
        name: "sg13g2_IOPadOut4mA",
        pins: &[
            PinSpec {
                name: "c2p",
                direction: Direction::Input,
                function: None,
                supply: Supply::Core,
                is_pad: false,
                capacitance: true,
            },
            PinSpec {
                name: "pad",
                direction: Direction::Inout,
                function: Some("c2p"),
                supply: Supply::Pad,
                is_pad: true,
                capacitance: false,
            },
        ],
        arcs: &[ArcSpec::buffer("c2p", "pad")],
    },
];

pub fn characterised(name: &str) -> Option<&'static CellSpec> {
    CHARACTERISED.iter().find(|cell| cell.name == name)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn input_edges_follow_the_sense() {
        for cell in &CHARACTERISED {
            for arc in cell.arcs {
                let edges = (arc.input_edge(Edge::Rise), arc.input_edge(Edge::Fall));
                let expected = match (arc.timing_type, arc.timing_sense) {
                    (TimingType::Combinational, TimingSense::PositiveUnate) => (Edge::Rise, Edge::Fall),
                    (TimingType::Combinational, TimingSense::NegativeUnate) => (Edge::Fall, Edge::Rise),
                    (TimingType::ThreeStateEnable, _) => (Edge::Rise, Edge::Rise),
                    (TimingType::ThreeStateDisable, _) => (Edge::Fall, Edge::Fall),
                };
                assert_eq!(edges, expected, "{} {}->{}", cell.name, arc.input, arc.output);
            }
        }
    }

    #[test]
    fn every_cell_is_in_the_library() {
        for cell in &CHARACTERISED {
            assert!(LIBRARY.contains(&cell.name), "{}", cell.name);
        }
    }
}
