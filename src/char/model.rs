use crate::kit::liberty::Header;
use crate::table::Table;

#[derive(Clone, Debug)]
pub struct Library {
    pub name: String,
    /// Goes into the block comment at the top, and the first line also into the `comment`
    /// attribute.
    pub comment: Vec<String>,
    pub header: Header,
    pub cells: Vec<Cell>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub pins: Vec<Pin>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    pub fn liberty(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub is_pad: bool,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    /// Rise and fall capacitance. `capacitance` is written as their mean.
    pub capacitance: Option<(f64, f64)>,
    /// The last load outside the cell, as the timing tables hold it.
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub timings: Vec<Timing>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: String,
    pub timing_type: String,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

impl Timing {
    /// In the order they are written.
    pub fn tables(&self) -> [(&'static str, &Table); 4] {
        [
            ("cell_rise", &self.cell_rise),
            ("rise_transition", &self.rise_transition),
            ("cell_fall", &self.cell_fall),
            ("fall_transition", &self.fall_transition),
        ]
    }
}
