pub use crate::kit::liberty::DriverWaveformTable;
use crate::kit::liberty::Header;
use crate::table::Table;

#[derive(Clone, Debug)]
pub struct Library {
    pub name: String,
    /// Goes into the block comment at the top, and the first line also into the `comment`
    /// attribute.
    pub comment: Vec<String>,
    pub header: Header,
    /// The library's normalized_driver_waveform groups, which pins name as their input edge.
    pub driver_waveforms: Vec<DriverWaveformTable>,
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
    /// The names of the rising and falling driver waveforms that the pin's input edges
    /// take, where they are no straight ramps.
    pub driver_waveforms: Option<[String; 2]>,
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

/// The three columns of an IBIS table, in the order a row lists them.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Column {
    Typ,
    Min,
    Max,
}

impl Column {
    pub const ALL: [Column; 3] = [Column::Typ, Column::Min, Column::Max];

    pub fn name(self) -> &'static str {
        match self {
            Column::Typ => "typ",
            Column::Min => "min",
            Column::Max => "max",
        }
    }

    /// The kit corner whose runs fill the column. min is the weak corner and max the strong one.
    pub fn corner(self) -> &'static str {
        match self {
            Column::Typ => "typ_1p2V_3p3V_25C",
            Column::Min => "slow_1p08V_3p0V_125C",
            Column::Max => "fast_1p32V_3p6V_m40C",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ModelType {
    Input,
    Output,
    ThreeState,
    InputOutput,
}

impl ModelType {
    pub fn ibis(self) -> &'static str {
        match self {
            ModelType::Input => "Input",
            ModelType::Output => "Output",
            ModelType::ThreeState => "3-state",
            ModelType::InputOutput => "I/O",
        }
    }

    pub fn drives(self) -> bool {
        self != ModelType::Input
    }

    pub fn receives(self) -> bool {
        matches!(self, ModelType::Input | ModelType::InputOutput)
    }

    pub fn enables(self) -> bool {
        matches!(self, ModelType::ThreeState | ModelType::InputOutput)
    }
}

/// One I-V table: voltages in the table's own reference, in V, and for each column the
/// currents into the pad at those voltages, in A.
#[derive(Clone, Debug, PartialEq)]
pub struct IvTable {
    pub voltages: Vec<f64>,
    pub currents: [Vec<f64>; 3],
}

/// One [Model] of the IBIS file. Arrays run in column order, typ, min, max.
#[derive(Clone, Debug, PartialEq)]
pub struct IbisModel {
    pub name: String,
    pub model_type: ModelType,
    /// Pad capacitance with the driver off at each column's corner, in F.
    pub c_comp: [f64; 3],
    /// The receiver thresholds, widened over the columns, in V.
    pub vinl: Option<f64>,
    pub vinh: Option<f64>,
    pub pulldown: Option<IvTable>,
    pub pullup: Option<IvTable>,
    pub gnd_clamp: IvTable,
    pub power_clamp: IvTable,
    pub ramp: Option<Ramp>,
    /// [Rising Waveform] and [Falling Waveform] tables, each list in fixture order.
    pub rising: Vec<Waveform>,
    pub falling: Vec<Waveform>,
}

/// One [Rising Waveform] or [Falling Waveform] table: the pad voltage of each column into
/// R_fixture to V_fixture, against the time from the 50% crossing of c2p.
#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    /// In ohm.
    pub r_fixture: f64,
    /// V_fixture, V_fixture_min and V_fixture_max in column order, in V.
    pub v_fixture: [f64; 3],
    /// One list of times for the three columns, in s.
    pub times: Vec<f64>,
    /// The pad voltage of each column at each time, in V.
    pub volts: [Vec<f64>; 3],
}

/// The [Ramp] of a driver: 20% to 80% of the swing into R_load to the opposite rail, as
/// the voltage step in V and its time in s, for each column.
#[derive(Clone, Debug, PartialEq)]
pub struct Ramp {
    pub rise: [(f64, f64); 3],
    pub fall: [(f64, f64); 3],
    /// In ohm.
    pub r_load: f64,
}

/// One IBIS file of one [Component], whose signal pins are the models' pads.
#[derive(Clone, Debug, PartialEq)]
pub struct IbisFile {
    pub file_name: String,
    pub file_rev: String,
    pub component: String,
    pub manufacturer: String,
    /// Opening comment lines, which say how the file was made.
    pub comment: Vec<String>,
    pub notes: Vec<String>,
    /// iovdd at each column, in V.
    pub voltage_range: [f64; 3],
    /// In C.
    pub temperature_range: [f64; 3],
    pub models: Vec<IbisModel>,
}

impl IvTable {
    /// The voltages of rows whose currents are not ordered min weakest and max strongest,
    /// among rows where some column carries at least `floor`, in A.
    pub fn misordered(&self, floor: f64) -> Vec<f64> {
        let [typ, min, max] = &self.currents;
        self.voltages
            .iter()
            .enumerate()
            .filter(|&(row, _)| {
                let (typ, min, max) = (typ[row].abs(), min[row].abs(), max[row].abs());
                typ.max(min).max(max) >= floor && !(min <= typ && typ <= max)
            })
            .map(|(_, voltage)| *voltage)
            .collect()
    }
}

impl Ramp {
    /// The edges whose slope dV/dt is not ordered min slowest and max fastest.
    pub fn misordered(&self) -> Vec<&'static str> {
        let ordered = |edge: &[(f64, f64); 3]| {
            let [typ, min, max] = edge.map(|(dv, dt)| dv / dt);
            min <= typ && typ <= max
        };
        [("rise", &self.rise), ("fall", &self.fall)]
            .into_iter()
            .filter(|(_, edge)| !ordered(edge))
            .map(|(name, _)| name)
            .collect()
    }
}

/// The I-V tables of an IBIS [Model].
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum IvKind {
    Pulldown,
    Pullup,
    GndClamp,
    PowerClamp,
}

impl IvKind {
    pub const ALL: [IvKind; 4] = [IvKind::Pulldown, IvKind::Pullup, IvKind::GndClamp, IvKind::PowerClamp];

    pub fn keyword(self) -> &'static str {
        match self {
            IvKind::Pulldown => "[Pulldown]",
            IvKind::Pullup => "[Pullup]",
            IvKind::GndClamp => "[GND Clamp]",
            IvKind::PowerClamp => "[POWER Clamp]",
        }
    }

    pub fn table(self, model: &IbisModel) -> Option<&IvTable> {
        match self {
            IvKind::Pulldown => model.pulldown.as_ref(),
            IvKind::Pullup => model.pullup.as_ref(),
            IvKind::GndClamp => Some(&model.gnd_clamp),
            IvKind::PowerClamp => Some(&model.power_clamp),
        }
    }

    /// Whether the table's voltages are Vcc minus the pad voltage.
    pub fn from_vcc(self) -> bool {
        matches!(self, IvKind::Pullup | IvKind::PowerClamp)
    }
}

/// The driver state of a pad sweep.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum DriverState {
    High,
    Low,
    Off,
}

impl DriverState {
    pub fn name(self) -> &'static str {
        match self {
            DriverState::High => "high",
            DriverState::Low => "low",
            DriverState::Off => "off",
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_out_of_order_in_either_order() {
        let table = IvTable {
            voltages: vec![0.0, 1.0, 2.0, 3.0, 4.0],
            currents: [
                vec![1e-9, 2e-3, 2e-3, -2e-3, 2e-3],
                vec![3e-9, 1e-3, 3e-3, -1e-3, 2e-3],
                vec![2e-9, 3e-3, 1e-3, -3e-3, 2e-3],
            ],
        };
        // typ, min, max at 1 V is 2, 1, 3 mA and at 2 V 2, 3, 1 mA; 0 V carries no current
        // worth ordering and 4 V is equal in every column.
        assert_eq!(table.misordered(50e-6), [2.0]);
        let swapped = IvTable {
            currents: [table.currents[0].clone(), table.currents[2].clone(), table.currents[1].clone()],
            ..table
        };
        assert_eq!(swapped.misordered(50e-6), [1.0, 3.0]);
        assert_eq!(swapped.misordered(4e-3), Vec::<f64>::new());
    }

    #[test]
    fn ramps_out_of_order_in_either_order() {
        // Slopes of 1, 0.5 and 2 V/ns in typ, min and max on the rise, and the fall's
        // min and max swapped.
        let rise = [(0.6, 0.6e-9), (0.6, 1.2e-9), (0.6, 0.3e-9)];
        let fall = [rise[0], rise[2], rise[1]];
        let ramp = Ramp { rise, fall, r_load: 50.0 };
        assert_eq!(ramp.misordered(), ["fall"]);
        let swapped = Ramp { rise: fall, fall: rise, r_load: 50.0 };
        assert_eq!(swapped.misordered(), ["rise"]);
    }
}
