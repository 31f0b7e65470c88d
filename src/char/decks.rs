use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Result, anyhow, bail};

use super::cells::{ArcSpec, CellSpec, Edge, Level, Supply, TimingType};
use super::driver_waveform::{DriverWaveform, SHARES, measured_share, volts};
use crate::kit::Corner;
use crate::spice::deck::render;
use crate::spice::runner::{Deck, Outcome};

const ARC_TEMPLATE: &str = include_str!("../../templates/arc.sp");
const PINCAP_TEMPLATE: &str = include_str!("../../templates/pincap.sp");
const DISABLE_TEMPLATE: &str = include_str!("../../templates/disable.sp");
const DRIVER_WAVEFORM_TEMPLATE: &str = include_str!("../../templates/driver_waveform.sp");

/// The fixture of a disable deck, in Ohm, from the pad to the rail opposite its driven
/// level. The pad current alone cannot mark the driver turning off, since its on value
/// is leakage and the enable couples a larger transient onto the pad.
pub const DISABLE_FIXTURE: f64 = 1000.0;

/// A disable delay ends when the pad has moved this share of iovdd from its driven level.
pub const DISABLE_MOVE: f64 = 0.1;

/// Accepted time points a deck may take beyond twice its stop time over its largest
/// step. The edges take most of them, where ngspice cuts the step well below the largest.
pub const POINT_ALLOWANCE: usize = 10000;

/// The limit of accepted time points that a deck states, so that a run that stalls still
/// halts by count.
pub fn point_limit(stop: f64, max_step: f64) -> usize {
    2 * (stop / max_step).ceil() as usize + POINT_ALLOWANCE
}

/// A window deck may end no later than this, in seconds. Autostop ends it at its last
/// crossing, which then sets the stop time of every deck of the arc.
pub const WINDOW_STOP: f64 = 1e-6;

/// Time at which every stimulus leaves its starting rail, in seconds.
pub const T_START: f64 = 0.5e-9;

/// A pin capacitance deck integrates for this long after its ramp ends, in seconds. The
/// pins' charge settles within 1 ns.
pub const PINCAP_SETTLE: f64 = 1.5e-9;

/// What a deck recipe sets at a corner: the transient's largest time step, in seconds,
/// and whether an arc deck may end at autostop once its last crossing is measured.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Recipe {
    pub max_step: f64,
    pub autostop: bool,
}

impl Recipe {
    pub fn arcs(&self) -> Settings<'static> {
        Settings { options: "", max_step: self.max_step, autostop: self.autostop }
    }

    /// The settings of a deck that runs on to its stop time.
    pub fn settled(&self) -> Settings<'static> {
        Settings { options: "", max_step: self.max_step, autostop: false }
    }

    /// The same recipe with arc decks run on to their stop time.
    pub fn settled_twin(&self) -> Recipe {
        Recipe { autostop: false, ..*self }
    }

    /// The settings of a window deck, which must end at autostop.
    pub fn window(&self) -> Settings<'static> {
        Settings { options: "", max_step: self.max_step, autostop: true }
    }
}

/// The simulator settings of one deck. Our own decks set no option; only the deck that
/// compares with signoff's settings copies signoff's.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settings<'a> {
    pub options: &'a str,
    pub max_step: f64,
    pub autostop: bool,
}

impl Settings<'_> {
    pub fn lines(&self) -> String {
        let mut words: Vec<&str> = self.options.split_whitespace().collect();
        if self.autostop {
            words.push("autostop");
        }
        if words.is_empty() {
            "* ngspice's default options".to_string()
        } else {
            format!(".option {}", words.join(" "))
        }
    }
}

pub fn supply_voltage(corner: &Corner, supply: Supply) -> f64 {
    match supply {
        Supply::Core => corner.vdd,
        Supply::Pad => corner.iovdd,
    }
}

/// Time for a straight ramp whose lower to upper slew points take `slew`.
pub fn ramp_time(corner: &Corner, edge: Edge, slew: f64) -> f64 {
    let header = &corner.header;
    let (lower, upper) = match edge {
        Edge::Rise => (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
        Edge::Fall => (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
    };
    slew * header.slew_derate_from_library * 100.0 / (upper - lower)
}

/// The netlist as the deck in build/runs/NAME sees it. A relative path keeps the deck
/// text, and so its cache key, the same in any copy of the project.
pub fn include_path(deck_name: &str, netlist: &Path) -> String {
    let depth = deck_name.split('/').count() + 1;
    let file = netlist.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
    format!("{}netlists/{file}", "../".repeat(depth))
}

/// The values every deck template takes from its corner, settings and stop time.
pub fn corner_values(
    corner: &Corner,
    netlist: String,
    title: String,
    settings: &Settings,
    stop: f64,
) -> BTreeMap<&'static str, String> {
    let mut values = BTreeMap::new();
    values.insert("title", title);
    values.insert("limit", point_limit(stop, settings.max_step).to_string());
    values.insert("options", settings.lines());
    values.insert("max_step", format!("{:e}", settings.max_step));
    values.insert("stop", format!("{stop:e}"));
    values.insert("mos", corner.sections.mos.clone());
    values.insert("res", corner.sections.res.clone());
    values.insert("dio", corner.sections.dio.clone());
    values.insert("netlist", netlist);
    values.insert("temperature", format!("{}", corner.temperature));
    values.insert("vdd", format!("{}", corner.vdd));
    values.insert("iovdd", format!("{}", corner.iovdd));
    values
}

fn common(
    corner: &Corner,
    cell: &CellSpec,
    ports: &[String],
    netlist: String,
    title: String,
    settings: &Settings,
    stop: f64,
) -> BTreeMap<&'static str, String> {
    let mut values = corner_values(corner, netlist, title, settings, stop);
    values.insert("ports", ports.join(" "));
    values.insert("cell", cell.name.to_string());
    values
}

fn levels(corner: &Corner, supply: Supply, edge: Edge) -> (f64, f64) {
    let high = supply_voltage(corner, supply);
    match edge {
        Edge::Rise => (0.0, high),
        Edge::Fall => (high, 0.0),
    }
}

/// Sources that hold pins at their levels while the output takes `output`.
fn tie_lines(corner: &Corner, cell: &CellSpec, ties: &[(&str, Level)], output: Edge) -> String {
    ties.iter()
        .map(|(pin, level)| {
            let high = supply_voltage(corner, cell.pin(pin).supply);
            let voltage = if level.high(output) { high } else { 0.0 };
            format!("Vtie_{pin} {pin} 0 {voltage}")
        })
        .collect::<Vec<_>>()
        .join("\n")
}

/// The arc as deck folders name it: input-output, and the timing type of a three-state arc.
pub fn arc_label(arc: &ArcSpec) -> String {
    match arc.timing_type {
        TimingType::Combinational => format!("{}-{}", arc.input, arc.output),
        TimingType::ThreeStateEnable => format!("{}-{}.enable", arc.input, arc.output),
        TimingType::ThreeStateDisable => format!("{}-{}.disable", arc.input, arc.output),
    }
}

/// One point of a timing arc: the input moves with `slew` (ns) into `load` (pF).
pub struct ArcPoint<'a> {
    pub corner: &'a Corner,
    pub cell: &'a CellSpec,
    pub arc: &'a ArcSpec,
    /// The output's edge, which names the table. The input's follows from the arc.
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
    /// The input's waveform, where it is not a straight ramp. It must be of the input's edge.
    pub waveform: Option<&'a DriverWaveform>,
}

impl ArcPoint<'_> {
    pub fn name(&self, prefix: &str) -> String {
        format!(
            "{prefix}/{}/{}/{}.{}.s{}.l{}",
            self.corner.name,
            self.cell.name,
            arc_label(self.arc),
            self.edge.name(),
            self.slew,
            self.load
        )
    }

    /// How long the input edge lasts, in seconds.
    pub fn ramp(&self) -> f64 {
        match self.waveform {
            None => ramp_time(self.corner, self.arc.input_edge(self.edge), self.slew * 1e-9),
            Some(waveform) => waveform.length(self.corner, self.slew),
        }
    }

    /// The deck, stopping at `stop` seconds unless autostop ends it first.
    pub fn deck(&self, prefix: &str, ports: &[String], netlist: &Path, settings: &Settings, stop: f64) -> Result<Deck> {
        let corner = self.corner;
        let header = &corner.header;
        let input = self.cell.pin(self.arc.input);
        let output = self.cell.pin(self.arc.output);
        let input_edge = self.arc.input_edge(self.edge);
        let (v_start, v_end) = levels(corner, input.supply, input_edge);
        let input_pct = match input_edge {
            Edge::Rise => header.input_threshold_pct_rise,
            Edge::Fall => header.input_threshold_pct_fall,
        };
        let (output_pct, lower_pct, upper_pct) = match self.edge {
            Edge::Rise => (
                header.output_threshold_pct_rise,
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            ),
            Edge::Fall => (
                header.output_threshold_pct_fall,
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
            ),
        };
        let input_high = supply_voltage(corner, input.supply);
        let output_high = supply_voltage(corner, output.supply);
        let kind = match self.arc.timing_type {
            TimingType::Combinational => String::new(),
            other => format!(" {}", other.liberty()),
        };
        let title = format!(
            "{} {} to {}{kind} {} at {}, slew {} ns, load {} pF",
            self.cell.name,
            self.arc.input,
            self.arc.output,
            self.edge.name(),
            corner.name,
            self.slew,
            self.load
        );
        let name = self.name(prefix);
        let mut values = common(corner, self.cell, ports, include_path(&name, netlist), title, settings, stop);

        // An enabled output starts from the rail opposite to the one it is driven to.
        let mut ties = tie_lines(corner, self.cell, self.arc.ties, self.edge);
        match self.arc.timing_type {
            TimingType::Combinational => {}
            TimingType::ThreeStateEnable => {
                let (start, _) = levels(corner, output.supply, self.edge);
                ties.push_str(&format!("\n.ic v({})={start}", self.arc.output));
            }
            TimingType::ThreeStateDisable => bail!("a disable arc has decks of its own"),
        }
        let stimulus = match self.waveform {
            None => format!("0 {v_start} {T_START:e} {v_start} {:e} {v_end}", T_START + self.ramp()),
            Some(waveform) if waveform.edge == input_edge => waveform.pwl(corner, self.slew, T_START, v_start, v_end),
            Some(waveform) => bail!(
                "{} {}: a {} waveform cannot drive its {} input",
                self.cell.name,
                arc_label(self.arc),
                waveform.edge.name(),
                input_edge.name()
            ),
        };
        values.insert("ties", ties);
        values.insert("input", self.arc.input.to_string());
        values.insert("output", self.arc.output.to_string());
        values.insert("stimulus", stimulus);
        values.insert("load", format!("{}p", self.load));
        values.insert("step", "1p".to_string());
        values.insert("input_mid", format!("{}", input_high * input_pct / 100.0));
        values.insert("output_mid", format!("{}", output_high * output_pct / 100.0));
        values.insert("output_lower", format!("{}", output_high * lower_pct / 100.0));
        values.insert("output_upper", format!("{}", output_high * upper_pct / 100.0));
        values.insert("input_edge", input_edge.name().to_string());
        values.insert("output_edge", self.edge.name().to_string());
        Ok(Deck {
            name,
            text: render(ARC_TEMPLATE, &values)?,
            expect: ["t_input", "t_output", "t_lower", "t_upper"].map(String::from).to_vec(),
        })
    }
}

/// A disable arc's edge at one input transition (ns). The pad is driven to its initial
/// level against DISABLE_FIXTURE to the opposite rail, with no other load, until the
/// enable falls. Its delay ends when the pad has moved DISABLE_MOVE of iovdd. The deck
/// also measures the fixture pulling the released pad through the slew thresholds, and
/// that last crossing sets the stop time of the arc's other decks. arc_figures reads its
/// runs.
pub struct DisablePoint<'a> {
    pub corner: &'a Corner,
    pub cell: &'a CellSpec,
    pub arc: &'a ArcSpec,
    /// The table's edge: Rise holds 0 to Z and Fall holds 1 to Z.
    pub edge: Edge,
    pub slew: f64,
}

impl DisablePoint<'_> {
    pub fn name(&self, prefix: &str) -> String {
        format!(
            "{prefix}/{}/{}/{}.{}.s{}",
            self.corner.name,
            self.cell.name,
            arc_label(self.arc),
            self.edge.name(),
            self.slew
        )
    }

    pub fn ramp(&self) -> f64 {
        ramp_time(self.corner, self.arc.input_edge(self.edge), self.slew * 1e-9)
    }

    /// The deck that finds the pad's driven level, with the enable held high.
    pub fn driven_deck(&self, prefix: &str, ports: &[String], netlist: &Path, settings: &Settings) -> Result<Deck> {
        let input = self.cell.pin(self.arc.input);
        let high = supply_voltage(self.corner, input.supply);
        let name = format!(
            "{prefix}/{}/{}/{}.{}.driven",
            self.corner.name,
            self.cell.name,
            arc_label(self.arc),
            self.edge.name()
        );
        let title = format!(
            "{} {} driven level before its {} {} edge at {}",
            self.cell.name,
            self.arc.output,
            self.arc.timing_type.liberty(),
            self.edge.name(),
            self.corner.name
        );
        let stop = 2.0 * T_START;
        let settings = Settings { autostop: false, ..*settings };
        let mut values = self.values(&name, title, ports, netlist, &settings, stop)?;
        values.insert("v_start", format!("{high}"));
        values.insert("v_end", format!("{high}"));
        values.insert("t_end", format!("{:e}", 1.5 * T_START));
        values.insert("measures", format!(".meas tran v_driven find v({}) at={T_START:e}", self.arc.output));
        Ok(Deck { name, text: render(DISABLE_TEMPLATE, &values)?, expect: vec!["v_driven".to_string()] })
    }

    /// The deck, stopping at `stop` seconds unless autostop ends it first. The delay ends
    /// when the pad has moved DISABLE_MOVE of iovdd from `driven`, in volts.
    pub fn deck(
        &self,
        prefix: &str,
        ports: &[String],
        netlist: &Path,
        settings: &Settings,
        stop: f64,
        driven: f64,
    ) -> Result<Deck> {
        let corner = self.corner;
        let input = self.cell.pin(self.arc.input);
        let output = self.cell.pin(self.arc.output);
        let input_edge = self.arc.input_edge(self.edge);
        let (v_start, v_end) = levels(corner, input.supply, input_edge);
        let input_pct = match input_edge {
            Edge::Rise => corner.header.input_threshold_pct_rise,
            Edge::Fall => corner.header.input_threshold_pct_fall,
        };
        let output_high = supply_voltage(corner, output.supply);
        let step = DISABLE_MOVE * output_high;
        let threshold = match self.edge {
            Edge::Rise => driven + step,
            Edge::Fall => driven - step,
        };
        let (lower_pct, upper_pct) = match self.edge {
            Edge::Rise => (corner.header.slew_lower_threshold_pct_rise, corner.header.slew_upper_threshold_pct_rise),
            Edge::Fall => (corner.header.slew_lower_threshold_pct_fall, corner.header.slew_upper_threshold_pct_fall),
        };
        let name = self.name(prefix);
        let title = format!(
            "{} {} to {} {} {} at {}, slew {} ns",
            self.cell.name,
            self.arc.input,
            self.arc.output,
            self.arc.timing_type.liberty(),
            self.edge.name(),
            corner.name,
            self.slew
        );
        let mut values = self.values(&name, title, ports, netlist, settings, stop)?;
        values.insert("v_start", format!("{v_start}"));
        values.insert("v_end", format!("{v_end}"));
        values.insert("t_end", format!("{:e}", T_START + self.ramp()));
        let input_mid = supply_voltage(corner, input.supply) * input_pct / 100.0;
        let (output, edge) = (self.arc.output, self.edge.name());
        let measures = [
            format!(".meas tran t_input when v({})={input_mid} {}=1", self.arc.input, input_edge.name()),
            format!(".meas tran t_output when v({output})={threshold} {edge}=1"),
            format!(".meas tran t_lower when v({output})={} {edge}=1", output_high * lower_pct / 100.0),
            format!(".meas tran t_upper when v({output})={} {edge}=1", output_high * upper_pct / 100.0),
        ];
        values.insert("measures", measures.join("\n"));
        Ok(Deck {
            name,
            text: render(DISABLE_TEMPLATE, &values)?,
            expect: ["t_input", "t_output", "t_lower", "t_upper"].map(String::from).to_vec(),
        })
    }

    fn values(
        &self,
        name: &str,
        title: String,
        ports: &[String],
        netlist: &Path,
        settings: &Settings,
        stop: f64,
    ) -> Result<BTreeMap<&'static str, String>> {
        if self.arc.timing_type != TimingType::ThreeStateDisable {
            bail!("{} {} is not a disable arc", self.cell.name, arc_label(self.arc));
        }
        let output = self.cell.pin(self.arc.output);
        let mut values = common(self.corner, self.cell, ports, include_path(name, netlist), title, settings, stop);

        // The fixture pulls toward the rail the pad is not driven to.
        let rail = match self.edge {
            Edge::Rise => output.supply.power(),
            Edge::Fall => output.supply.ground(),
        };
        values.insert("ties", tie_lines(self.corner, self.cell, self.arc.ties, self.edge));
        values.insert("input", self.arc.input.to_string());
        values.insert("output", self.arc.output.to_string());
        values.insert("fixture_rail", rail.to_string());
        values.insert("fixture", format!("{DISABLE_FIXTURE}"));
        values.insert("t_start", format!("{T_START:e}"));
        values.insert("step", "1p".to_string());
        Ok(values)
    }
}

/// The pad edge of the driver whose shape drives every arc from a pad: c2p ramps with
/// `slew` (ns) and the pad drives `load` (pF). The deck measures when the pad crosses each
/// share of its swing, and always ends at autostop once the last share is crossed.
pub struct PadEdge<'a> {
    pub corner: &'a Corner,
    pub cell: &'a CellSpec,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
}

/// The measures of the pad's crossings start with this.
pub const CROSSING: &str = "t_share_";

pub fn crossing_name(k: usize) -> String {
    format!("{CROSSING}{k:02}")
}

impl PadEdge<'_> {
    pub fn deck(&self, prefix: &str, ports: &[String], netlist: &Path, settings: &Settings) -> Result<Deck> {
        let (corner, cell, edge) = (self.corner, self.cell, self.edge);
        let arc = cell.driving_arc().ok_or_else(|| anyhow!("{} has no c2p to pad arc", cell.name))?;
        let name = format!(
            "{prefix}/{}/{}/{}.{}.s{}.l{}",
            corner.name,
            cell.name,
            arc_label(arc),
            edge.name(),
            self.slew,
            self.load
        );
        let title = format!(
            "{} pad edge {} at {}, {} slew {} ns, load {} pF",
            cell.name,
            edge.name(),
            corner.name,
            arc.input,
            self.slew,
            self.load
        );
        let settings = Settings { autostop: true, ..*settings };
        let mut values = common(corner, cell, ports, include_path(&name, netlist), title, &settings, WINDOW_STOP);

        let input_high = supply_voltage(corner, cell.pin(arc.input).supply);
        let output_high = supply_voltage(corner, cell.pin(arc.output).supply);
        let (v_start, v_end) = levels(corner, cell.pin(arc.input).supply, edge);
        let input_pct = match edge {
            Edge::Rise => corner.header.input_threshold_pct_rise,
            Edge::Fall => corner.header.input_threshold_pct_fall,
        };
        let measures: Vec<String> = SHARES
            .iter()
            .enumerate()
            .map(|(k, &share)| {
                let level = match edge {
                    Edge::Rise => measured_share(share) * output_high,
                    Edge::Fall => (1.0 - measured_share(share)) * output_high,
                };
                format!(".meas tran {} when v({})={} {}=1", crossing_name(k), arc.output, volts(level), edge.name())
            })
            .collect();
        values.insert("input", arc.input.to_string());
        values.insert("output", arc.output.to_string());
        values.insert("v_start", format!("{v_start}"));
        values.insert("v_end", format!("{v_end}"));
        values.insert("t_start", format!("{T_START:e}"));
        values.insert("t_end", format!("{:e}", T_START + ramp_time(corner, edge, self.slew * 1e-9)));
        values.insert("load", format!("{}p", self.load));
        values.insert("step", "1p".to_string());
        values.insert("input_mid", format!("{}", input_high * input_pct / 100.0));
        values.insert("edge", edge.name().to_string());
        values.insert("measures", measures.join("\n"));

        let mut expect = vec!["t_input".to_string()];
        expect.extend((0..SHARES.len()).map(crossing_name));
        Ok(Deck { name, text: render(DRIVER_WAVEFORM_TEMPLATE, &values)?, expect })
    }

    /// The waveform that a run of the deck measured.
    pub fn waveform(&self, outcome: &Outcome) -> Result<DriverWaveform> {
        let crossings = (0..SHARES.len()).map(|k| figure(outcome, &crossing_name(k))).collect::<Result<Vec<f64>>>()?;
        DriverWaveform::from_crossings(self.corner, self.edge, &SHARES, &crossings)
    }
}

/// Each share's crossing after the input's threshold, in ns, as the recipe study compares them.
pub fn crossing_delays(outcome: &Outcome) -> Result<Vec<(String, f64)>> {
    let input = figure(outcome, "t_input")?;
    (0..SHARES.len())
        .map(|k| {
            let name = crossing_name(k);
            Ok((name.clone(), (figure(outcome, &name)? - input) * 1e9))
        })
        .collect()
}

/// Delay and transition of one arc run, in ns.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ArcFigures {
    pub delay: f64,
    pub transition: f64,
    /// The last threshold crossing, in seconds from time zero.
    pub last_crossing: f64,
}

pub fn arc_figures(outcome: &Outcome, edge: Edge, corner: &Corner) -> Result<ArcFigures> {
    let (lower, upper) = (figure(outcome, "t_lower")?, figure(outcome, "t_upper")?);
    let transition = match edge {
        Edge::Rise => upper - lower,
        Edge::Fall => lower - upper,
    };
    if !(transition > 0.0) {
        bail!("the output crossed its slew thresholds in the wrong order ({lower:e} s, {upper:e} s)");
    }
    Ok(ArcFigures {
        delay: (figure(outcome, "t_output")? - figure(outcome, "t_input")?) * 1e9,
        transition: transition * 1e9 / corner.header.slew_derate_from_library,
        last_crossing: lower.max(upper),
    })
}

/// A measure of the run. Only finite figures pass, so callers need no case for NaN.
pub fn figure(outcome: &Outcome, name: &str) -> Result<f64> {
    match outcome.figures.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        Some(value) => bail!("measure {name} is {value}"),
        None => bail!("the run gave no measure {name}"),
    }
}

/// Stop time for a deck whose slowest sibling last crossed at `last_crossing`: the
/// crossing twice over after the start, plus the deck's own ramp.
pub fn stop_time(last_crossing: f64, ramp: f64) -> f64 {
    T_START + ramp + 2.0 * (last_crossing - T_START)
}

/// A pin ramped rail to rail with `slew` (ns), the outputs it drives loaded with `load`
/// (pF).
pub struct PinCharge<'a> {
    pub corner: &'a Corner,
    pub cell: &'a CellSpec,
    pub pin: &'a str,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
}

impl PinCharge<'_> {
    pub fn name(&self, prefix: &str) -> String {
        format!(
            "{prefix}/{}/{}/{}.{}.s{}.l{}",
            self.corner.name,
            self.cell.name,
            self.pin,
            self.edge.name(),
            self.slew,
            self.load
        )
    }

    /// Start and end of the ramp, and the end of the integral.
    fn window(&self) -> (f64, f64, f64) {
        let t_end = T_START + ramp_time(self.corner, self.edge, self.slew * 1e-9);
        (T_START, t_end, t_end + PINCAP_SETTLE)
    }

    /// The deck, which always runs on to the end of its integral.
    pub fn deck(&self, prefix: &str, ports: &[String], netlist: &Path, settings: &Settings) -> Result<Deck> {
        let spec = self.cell.pin(self.pin);
        let charge = spec.charge.as_ref().ok_or_else(|| anyhow!("{} {} has no charge", self.cell.name, self.pin))?;
        let (v_start, v_end) = levels(self.corner, spec.supply, self.edge);
        let (t_start, t_end, t_settled) = self.window();
        let title = format!(
            "{} {} charge, {} at {}, slew {} ns",
            self.cell.name,
            self.pin,
            self.edge.name(),
            self.corner.name,
            self.slew
        );
        let name = self.name(prefix);
        let settings = Settings { autostop: false, ..*settings };
        // ngspice cannot find a value at the very last time point, so we run a little past it.
        let stop = t_settled + 0.1e-9;
        let mut values = common(self.corner, self.cell, ports, include_path(&name, netlist), title, &settings, stop);
        let mut outputs: Vec<&str> =
            self.cell.arcs.iter().filter(|arc| arc.input == self.pin).map(|arc| arc.output).collect();
        outputs.dedup();
        let mut lines: Vec<String> =
            outputs.iter().map(|output| format!("Cload_{output} {output} 0 {}p", self.load)).collect();
        if charge.ties.iter().any(|(_, level)| matches!(level, Level::Initial | Level::Final)) {
            bail!("{} {} is charged with a pin held at an output's level", self.cell.name, self.pin);
        }
        let ties = tie_lines(self.corner, self.cell, charge.ties, self.edge);
        if !ties.is_empty() {
            lines.push(ties);
        }
        if !charge.forced.is_empty() {
            lines.push(charge.forced.to_string());
        }
        values.insert("ties", lines.join("\n"));
        values.insert("pin", self.pin.to_string());
        values.insert("v_start", format!("{v_start}"));
        values.insert("v_end", format!("{v_end}"));
        values.insert("t_start", format!("{t_start:e}"));
        values.insert("t_end", format!("{t_end:e}"));
        values.insert("t_settled", format!("{t_settled:e}"));
        values.insert("step", "1p".to_string());
        Ok(Deck {
            name,
            text: render(PINCAP_TEMPLATE, &values)?,
            expect: ["charge", "current_start", "current_end"].map(String::from).to_vec(),
        })
    }

    /// Charge over swing in pF. The static currents at the start and end of the window
    /// are taken out first, each over its half of the window, so that leakage through
    /// the pad's diodes is not counted as charge.
    pub fn capacitance(&self, outcome: &Outcome) -> Result<f64> {
        let (t_start, t_end, t_settled) = self.window();
        let spec = self.cell.pin(self.pin);
        let (v_start, v_end) = levels(self.corner, spec.supply, self.edge);
        let middle = 0.5 * (t_start + t_end);
        let static_charge = figure(outcome, "current_start")? * (middle - t_start)
            + figure(outcome, "current_end")? * (t_settled - middle);
        // ngspice counts a source's current into its positive node, so charge
        // delivered to the pin is negative.
        let capacitance = -(figure(outcome, "charge")? - static_charge) / (v_end - v_start) * 1e12;
        if !(capacitance > 0.0) {
            bail!("{} {} took a charge of the wrong sign", self.cell.name, self.pin);
        }
        Ok(capacitance)
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn point_limit_follows_stop_and_step() {
        assert_eq!(point_limit(60e-9, 1e-12), 120000 + POINT_ALLOWANCE);
        assert_eq!(point_limit(60e-9, 50e-12), 2400 + POINT_ALLOWANCE);
        assert_eq!(point_limit(60.5e-9, 100e-12), 1210 + POINT_ALLOWANCE);
    }

    #[test]
    fn settings_lines() {
        let recipe = Recipe { max_step: 20e-12, autostop: true };
        assert_eq!(recipe.arcs().lines(), ".option autostop");
        assert_eq!(recipe.settled().lines(), "* ngspice's default options");
        let signoff = Settings { options: "method=gear", max_step: 1e-12, autostop: false };
        assert_eq!(signoff.lines(), ".option method=gear");
    }

    pub(crate) fn corner() -> Corner {
        let fixture =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/sg13g2_io_typ_1p2V_3p3V_25C_header.lib");
        let mut text = std::fs::read_to_string(&fixture).unwrap();

        // The kit's derate of 1 and its 10/90 thresholds on both edges would hide a swapped
        // multiply and divide, or one edge's thresholds used on the other.
        for (kit, ours) in [
            ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"),
            ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 20;"),
            ("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 80;"),
            ("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 30;"),
            ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 70;"),
        ] {
            assert!(text.contains(kit), "no {kit}");
            text = text.replace(kit, ours);
        }

        let root = std::path::PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set"));
        let models = root.join(crate::kit::KIT).join("libs.tech/ngspice/models");
        crate::kit::liberty::corner_from(&fixture.with_file_name("sg13g2_io_typ_1p2V_3p3V_25C.lib"), &text, &models)
            .unwrap()
    }

    fn assert_near(found: f64, expected: f64) {
        assert!((found - expected).abs() <= 1e-12 * expected.abs(), "{found:e} against {expected:e}");
    }

    #[test]
    fn ramp_takes_derate_and_the_edges_own_thresholds() {
        let corner = corner();

        // A 1 ns table transition is 1 × 0.5 = 0.5 ns between the slew thresholds. On a
        // rise they span 80 - 20 = 60% of the swing, so the ramp takes 0.5 / 0.6 = 0.833 ns.
        // On a fall they span 70 - 30 = 40%, so it takes 0.5 / 0.4 = 1.25 ns.
        assert_near(ramp_time(&corner, Edge::Rise, 1e-9), 0.5e-9 / 0.6);
        assert_near(ramp_time(&corner, Edge::Fall, 1e-9), 1.25e-9);
    }

    #[test]
    fn a_driver_waveform_drives_only_the_input_edge_it_was_measured_on() {
        let corner = corner();
        let cell = super::super::cells::characterised("sg13g2_IOPadIn").unwrap();
        let ports = ["vss", "vdd", "iovss", "iovdd", "p2c", "pad"].map(String::from);
        let settings = Settings { options: "", max_step: 5e-12, autostop: true };
        let netlist = Path::new("build/netlists/sg13g2_IOPadIn.spi");

        // The made-up header's derate of 0.5 turns a 1 ns transition into 0.5 ns per unit.
        let rise =
            DriverWaveform { edge: Edge::Rise, shares: vec![0.0, 0.1, 0.9, 1.0], times: vec![0.0, 0.5, 1.5, 3.0] };
        let point = ArcPoint {
            corner: &corner,
            cell,
            arc: &cell.arcs[0],
            edge: Edge::Rise,
            slew: 1.0,
            load: 0.1,
            waveform: Some(&rise),
        };
        assert_near(point.ramp(), 1.5e-9);
        let deck = point.deck("test", &ports, netlist, &settings, 1e-8).unwrap();
        assert!(
            deck.text.contains("Vstimulus pad 0 PWL(0 0 5e-10 0 7.5e-10 0.33 1.25e-9 2.97 2e-9 3.3)\n"),
            "{}",
            deck.text
        );

        // The fall tables take a falling pad, which the rising waveform cannot drive.
        let fall = ArcPoint { edge: Edge::Fall, ..point };
        let error = fall.deck("test", &ports, netlist, &settings, 1e-8).unwrap_err().to_string();
        assert!(error.contains("a rise waveform cannot drive its fall input"), "{error}");
    }

    #[test]
    fn arc_transition_is_divided_by_the_derate() {
        let corner = corner();

        // Rise: the output crosses its lower threshold at 1.0 ns and its upper at 1.3 ns.
        // 0.3 ns between the thresholds is 0.3 / 0.5 = 0.6 ns in the table.
        let rise = [("t_input", 0.6e-9), ("t_output", 1.1e-9), ("t_lower", 1.0e-9), ("t_upper", 1.3e-9)];
        let rise = arc_figures(&Outcome::measured(&rise), Edge::Rise, &corner).unwrap();
        assert_near(rise.delay, 0.5);
        assert_near(rise.transition, 0.6);
        assert_eq!(rise.last_crossing, 1.3e-9);

        // Fall: upper at 2.0 ns, lower at 2.4 ns, so 0.4 / 0.5 = 0.8 ns.
        let fall = [("t_input", 1.5e-9), ("t_output", 2.2e-9), ("t_lower", 2.4e-9), ("t_upper", 2.0e-9)];
        let fall = arc_figures(&Outcome::measured(&fall), Edge::Fall, &corner).unwrap();
        assert_near(fall.delay, 0.7);
        assert_near(fall.transition, 0.8);
        assert_eq!(fall.last_crossing, 2.4e-9);
    }

    #[test]
    fn crossings_in_the_wrong_order_fail() {
        let corner = corner();
        for (edge, lower, upper, accepted) in [
            (Edge::Rise, 1.0e-9, 1.3e-9, true),
            (Edge::Rise, 1.3e-9, 1.0e-9, false),
            (Edge::Rise, 1.0e-9, 1.0e-9, false),
            (Edge::Fall, 2.4e-9, 2.0e-9, true),
            (Edge::Fall, 2.0e-9, 2.4e-9, false),
            (Edge::Fall, 2.0e-9, 2.0e-9, false),
            (Edge::Rise, 1.0e-9, f64::NAN, false),
            (Edge::Fall, f64::NAN, 2.0e-9, false),
        ] {
            let figures = [("t_input", 0.5e-9), ("t_output", 0.9e-9), ("t_lower", lower), ("t_upper", upper)];
            let result = arc_figures(&Outcome::measured(&figures), edge, &corner);
            assert_eq!(result.is_ok(), accepted, "{edge:?} lower {lower:e}, upper {upper:e}: {result:?}");
        }

        let garbled = [("t_input", f64::NAN), ("t_output", 0.9e-9), ("t_lower", 1.0e-9), ("t_upper", 1.3e-9)];
        assert!(arc_figures(&Outcome::measured(&garbled), Edge::Rise, &corner).is_err());
        let missing = [("t_input", 0.5e-9), ("t_lower", 1.0e-9), ("t_upper", 1.3e-9)];
        let error = arc_figures(&Outcome::measured(&missing), Edge::Rise, &corner).unwrap_err().to_string();
        assert!(error.contains("t_output"), "{error}");
    }

    #[test]
    fn charge_of_the_wrong_sign_fails() {
        let corner = corner();
        let cell = super::super::cells::characterised("sg13g2_IOPadIn").unwrap();

        // pad swings 3.3 V. Charge that flows into the pin counts negative on a rise and
        // positive on a fall, so 3.3 pC of the right sign is 1 pF and any charge of the
        // other sign, or none, fails.
        for (edge, charge, expected) in [
            (Edge::Rise, -3.3e-12, Some(1.0)),
            (Edge::Rise, -3.3e-18, Some(1e-6)),
            (Edge::Rise, 0.0, None),
            (Edge::Rise, 3.3e-18, None),
            (Edge::Fall, 3.3e-12, Some(1.0)),
            (Edge::Fall, 3.3e-18, Some(1e-6)),
            (Edge::Fall, 0.0, None),
            (Edge::Fall, -3.3e-18, None),
            (Edge::Rise, f64::NAN, None),
        ] {
            let pin = PinCharge { corner: &corner, cell, pin: "pad", edge, slew: 1.0, load: 0.0 };
            let figures = [("charge", charge), ("current_start", 0.0), ("current_end", 0.0)];
            let result = pin.capacitance(&Outcome::measured(&figures));
            match expected {
                Some(capacitance) => assert_near(result.unwrap(), capacitance),
                None => assert!(result.is_err(), "{edge:?} charge {charge:e}: {result:?}"),
            }
        }

        let pin = PinCharge { corner: &corner, cell, pin: "pad", edge: Edge::Rise, slew: 1.0, load: 0.0 };
        let error = pin.capacitance(&Outcome::measured(&[("charge", -3.3e-12), ("current_start", 0.0)])).unwrap_err();
        assert!(error.to_string().contains("current_end"), "{error}");
    }
}
