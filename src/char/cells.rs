use crate::views::liberty::Direction;

/// The supply a pin swings between: vdd and vss, or iovdd and iovss.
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

/// A combinational, positive unate arc.
#[derive(Debug)]
pub struct ArcSpec {
    pub input: &'static str,
    pub output: &'static str,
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

/// The six pads of the library, whether built yet or not.
pub const LIBRARY: [&str; 6] = [
    "sg13g2_IOPadIn",
    "sg13g2_IOPadOut4mA",
    "sg13g2_IOPadOut16mA",
    "sg13g2_IOPadOut30mA",
    "sg13g2_IOPadTriOut16mA",
    "sg13g2_IOPadInOut30mA",
];

// pad is inout in every view of the kit, so it is inout here too. The pad of an
// output cell carries no capacitance: its tables take the load outside the cell, so
// the pad's own charge is already in every delay and OpenSTA would count it twice.
pub const BUILT: [CellSpec; 2] = [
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
        arcs: &[ArcSpec { input: "pad", output: "p2c" }],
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
        arcs: &[ArcSpec { input: "c2p", output: "pad" }],
    },
];

pub fn built(name: &str) -> Option<&'static CellSpec> {
    BUILT.iter().find(|cell| cell.name == name)
}
