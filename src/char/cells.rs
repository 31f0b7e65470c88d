use super::model::Direction;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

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

/// The level at which a deck holds a pin that the arc or charge does not ramp. Initial
/// and Final are the output's level before and after the table's edge.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    Low,
    High,
    Initial,
    Final,
}

impl Level {
    /// Whether the level is high when the output takes `output`.
    pub fn high(self, output: Edge) -> bool {
        match self {
            Level::Low => false,
            Level::High => true,
            Level::Initial => output == Edge::Fall,
            Level::Final => output == Edge::Rise,
        }
    }
}

pub type Ties = &'static [(&'static str, Level)];

/// How a pin's capacitance is measured: the pins held meanwhile, deck lines that hold
/// the driver off where no pin can, and the ramp's transition in ns where no arc starts
/// at the pin to give one.
#[derive(Debug)]
pub struct Charge {
    pub ties: Ties,
    pub forced: &'static str,
    pub slew: Option<f64>,
}

#[derive(Debug)]
pub struct PinSpec {
    pub name: &'static str,
    pub direction: Direction,
    pub function: Option<&'static str>,
    pub three_state: Option<&'static str>,
    pub supply: Supply,
    pub is_pad: bool,
    /// None where we write no capacitance.
    pub charge: Option<Charge>,
}

impl PinSpec {
    const fn core_input(name: &'static str, ties: Ties) -> PinSpec {
        PinSpec {
            name,
            direction: Direction::Input,
            function: None,
            three_state: None,
            supply: Supply::Core,
            is_pad: false,
            charge: Some(Charge { ties, forced: "", slew: None }),
        }
    }

    const fn core_output(name: &'static str, function: &'static str) -> PinSpec {
        PinSpec {
            name,
            direction: Direction::Output,
            function: Some(function),
            three_state: None,
            supply: Supply::Core,
            is_pad: false,
            charge: None,
        }
    }

    const fn pad(function: Option<&'static str>, three_state: Option<&'static str>, charge: Option<Charge>) -> PinSpec {
        PinSpec {
            name: "pad",
            direction: Direction::Inout,
            function,
            three_state,
            supply: Supply::Pad,
            is_pad: true,
            charge,
        }
    }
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
    pub ties: Ties,
}

impl ArcSpec {
    pub const fn buffer(input: &'static str, output: &'static str, ties: Ties) -> ArcSpec {
        ArcSpec {
            input,
            output,
            timing_type: TimingType::Combinational,
            timing_sense: TimingSense::PositiveUnate,
            rise: Edge::Rise,
            fall: Edge::Fall,
            ties,
        }
    }

    /// A rising enable drives the output from Z to the level that `ties` set.
    pub const fn enable(input: &'static str, output: &'static str, ties: Ties) -> ArcSpec {
        ArcSpec {
            input,
            output,
            timing_type: TimingType::ThreeStateEnable,
            timing_sense: TimingSense::PositiveUnate,
            rise: Edge::Rise,
            fall: Edge::Rise,
            ties,
        }
    }

    /// A falling enable releases the output. As in Liberty and OpenSTA, the rise table
    /// holds 0 to Z and the fall table 1 to Z.
    pub const fn disable(input: &'static str, output: &'static str, ties: Ties) -> ArcSpec {
        ArcSpec {
            input,
            output,
            timing_type: TimingType::ThreeStateDisable,
            timing_sense: TimingSense::NegativeUnate,
            rise: Edge::Fall,
            fall: Edge::Fall,
            ties,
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

    /// The arc whose c2p edge drives the pad.
    pub fn driving_arc(&self) -> Option<&ArcSpec> {
        self.arcs
            .iter()
            .find(|arc| arc.input == "c2p" && arc.output == "pad" && arc.timing_type == TimingType::Combinational)
    }

    /// Whether an arc starts at a pad, whose input edge is then the driver waveform.
    pub fn from_pad(&self, arc: usize) -> bool {
        self.pin(self.arcs[arc].input).is_pad
    }

    pub fn has_arc_from_pad(&self) -> bool {
        (0..self.arcs.len()).any(|arc| self.from_pad(arc))
    }

    /// Whether a pin whose capacitance we measure also drives an arc, as the pad of an
    /// output or three-state cell does.
    pub fn drives_a_pin_with_capacitance(&self) -> bool {
        self.pins.iter().any(|pin| pin.charge.is_some() && self.arcs.iter().any(|arc| arc.output == pin.name))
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

/// The first transition of the kit's pad to p2c grids, in ns, at which we ramp a pad
/// that starts no arc.
pub const PAD_RAMP_SLEW: f64 = 0.12;

/// The first transition of the kit's c2p and c2p_en grids, in ns, at which we ramp a core
/// pin that starts no arc.
pub const CORE_RAMP_SLEW: f64 = 0.02;

const PREDRIVER_OFF: &str = "\
* This cell has no c2p_en, so we turn its driver off by holding the predriver outputs
* xdut.ngate at iovss and xdut.pgate at iovdd. ngspice flattens the subcircuit into
* those node names, so the sources reach them from here.
Vforce_ngate xdut.ngate iovss 0
Vforce_pgate xdut.pgate iovdd 0";

const DRIVER_ON: Ties = &[("c2p_en", Level::High)];
const DRIVER_OFF: Ties = &[("c2p_en", Level::Low), ("c2p", Level::Low)];
const ENABLE: Ties = &[("c2p", Level::Final)];
const DISABLE: Ties = &[("c2p", Level::Initial)];

const OUTPUT_PINS: &[PinSpec] = &[
    PinSpec::core_input("c2p", &[]),
    PinSpec::pad(
        Some("c2p"),
        None,
        Some(Charge { ties: &[("c2p", Level::Low)], forced: PREDRIVER_OFF, slew: Some(PAD_RAMP_SLEW) }),
    ),
];
const OUTPUT_ARCS: &[ArcSpec] = &[ArcSpec::buffer("c2p", "pad", &[])];

const fn output_cell(name: &'static str) -> CellSpec {
    CellSpec { name, pins: OUTPUT_PINS, arcs: OUTPUT_ARCS }
}

/// Which of these cells a corner's library holds is known only from that corner's build,
/// and its Liberty file lists them.
// The kit's LEF and Verilog declare pad inout on every cell, while its Liberty declares
// it input on sg13g2_IOPadIn and output on the output and three-state cells. We declare
// it inout, since signoff compares directions with the LEF and Verilog. Every pad's
// capacitance is measured with its driver off.
pub const CHARACTERISED: [CellSpec; 6] = [
    CellSpec {
        name: "sg13g2_IOPadIn",
        pins: &[
            PinSpec::pad(None, None, Some(Charge { ties: &[], forced: "", slew: None })),
            PinSpec::core_output("p2c", "pad"),
        ],
        arcs: &[ArcSpec::buffer("pad", "p2c", &[])],
    },
    output_cell("sg13g2_IOPadOut4mA"),
    output_cell("sg13g2_IOPadOut16mA"),
    output_cell("sg13g2_IOPadOut30mA"),
    CellSpec {
        name: "sg13g2_IOPadTriOut16mA",
        pins: &[
            PinSpec::core_input("c2p", DRIVER_ON),
            PinSpec::core_input("c2p_en", &[("c2p", Level::Low)]),
            PinSpec::pad(
                Some("c2p"),
                Some("!c2p_en"),
                Some(Charge { ties: DRIVER_OFF, forced: "", slew: Some(PAD_RAMP_SLEW) }),
            ),
        ],
        arcs: &[
            ArcSpec::buffer("c2p", "pad", DRIVER_ON),
            ArcSpec::enable("c2p_en", "pad", ENABLE),
            ArcSpec::disable("c2p_en", "pad", DISABLE),
        ],
    },
    CellSpec {
        name: "sg13g2_IOPadInOut30mA",
        pins: &[
            PinSpec::core_input("c2p", DRIVER_ON),
            PinSpec {
                charge: Some(Charge { ties: &[("c2p", Level::Low)], forced: "", slew: Some(CORE_RAMP_SLEW) }),
                ..PinSpec::core_input("c2p_en", &[])
            },
            PinSpec::pad(Some("c2p"), Some("!c2p_en"), Some(Charge { ties: DRIVER_OFF, forced: "", slew: None })),
            PinSpec::core_output("p2c", "pad"),
        ],
        // The c2p_en arcs are left out, and signoff/pending holds them with their error.
        arcs: &[ArcSpec::buffer("c2p", "pad", DRIVER_ON), ArcSpec::buffer("pad", "p2c", DRIVER_OFF)],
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
    fn every_cell_of_the_library_is_characterised() {
        let names: Vec<&str> = CHARACTERISED.iter().map(|cell| cell.name).collect();
        assert_eq!(names, LIBRARY);
    }

    #[test]
    fn only_the_receivers_have_arcs_from_a_pad() {
        let found: Vec<(&str, &str)> = CHARACTERISED
            .iter()
            .flat_map(|cell| {
                (0..cell.arcs.len())
                    .filter(|&arc| cell.from_pad(arc))
                    .map(move |arc| (cell.name, cell.arcs[arc].output))
            })
            .collect();
        assert_eq!(found, [("sg13g2_IOPadIn", "p2c"), ("sg13g2_IOPadInOut30mA", "p2c")]);
        let receivers: Vec<&str> =
            CHARACTERISED.iter().filter(|cell| cell.has_arc_from_pad()).map(|cell| cell.name).collect();
        assert_eq!(receivers, ["sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"]);
    }

    #[test]
    fn levels_follow_the_output_edge() {
        assert_eq!([Level::Initial.high(Edge::Rise), Level::Initial.high(Edge::Fall)], [false, true]);
        assert_eq!([Level::Final.high(Edge::Rise), Level::Final.high(Edge::Fall)], [true, false]);
        assert_eq!([Level::Low.high(Edge::Rise), Level::High.high(Edge::Fall)], [false, true]);
    }

    #[test]
    fn ties_name_pins_of_their_cell() {
        for cell in &CHARACTERISED {
            let ties = cell
                .arcs
                .iter()
                .flat_map(|arc| arc.ties)
                .chain(cell.pins.iter().flat_map(|pin| pin.charge.iter().flat_map(|charge| charge.ties)));
            for (pin, _) in ties {
                assert!(cell.pins.iter().any(|spec| spec.name == *pin), "{} ties {pin}", cell.name);
            }
        }
    }
}
