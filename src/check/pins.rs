use std::fmt::Write;
use std::path::Path;

use anyhow::{Result, anyhow, bail, ensure};

use crate::char::cells;
use crate::char::library::liberty_path;
use crate::kit::Kit;
use crate::kit::liberty::{PinValue, read_pins, read_pins_and_bare};
use crate::views::liberty::number;

/// Why we leave out a capacitance that the kit writes on a pin that drives an arc.
pub const DRIVEN: &str = "drives an arc of the cell and our tables take its load outside the cell";

/// Pin capacitances of one corner, ours or the kit's.
pub type CornerPins = (String, Vec<PinValue>);

#[derive(Clone, Debug, PartialEq)]
pub enum Ours {
    Written(f64),
    NotWritten(&'static str),
}

/// One kit capacitance beside ours, or one of ours on a pad that the kit gives none.
#[derive(Clone, Debug, PartialEq)]
pub struct PinRow {
    pub corner: String,
    pub cell: String,
    pub pin: String,
    pub attribute: &'static str,
    pub ours: Ours,
    pub kit: Option<f64>,
}

impl PinRow {
    pub fn ratio(&self) -> Option<f64> {
        match (&self.ours, self.kit) {
            (Ours::Written(ours), Some(kit)) => Some(ours / kit),
            _ => None,
        }
    }
}

/// Reads our Liberty file and the kit's at every corner and sets their pin capacitances side by side.
/// Compares the pins of the cells that each corner's Liberty file holds, and fails where one of
/// our inout or three-state pins carries no capacitance.
pub fn compare_corners(kit: &Kit, corners: &[&str], build: &Path) -> Result<Vec<PinRow>> {
    let mut ours = Vec::new();
    let mut theirs = Vec::new();
    for &name in corners {
        let path = liberty_path(build, name);
        let written = crate::kit::liberty::cell_names(&path)?;
        let names: Vec<&str> = written.iter().map(String::as_str).collect();
        let (values, bare) = read_pins_and_bare(&path, &names)?;
        ensure!(
            bare.is_empty(),
            "{}: these inout or three-state pins carry no capacitance: {}",
            path.display(),
            bare.join(", ")
        );
        ours.push((name.to_string(), values));
        theirs.push((name.to_string(), read_pins(&kit.corner(name)?.liberty, &names)?));
    }
    compare(&ours, &theirs)
}

/// One row per kit capacitance of a built cell. A kit value without one of ours is listed
/// as not written where the pin drives an arc and we do not measure it, and is an error
/// otherwise. One of ours without a kit value follows the kit's rows where it is the pad
/// of an output cell, and is an error otherwise.
pub fn compare(ours: &[CornerPins], kit: &[CornerPins]) -> Result<Vec<PinRow>> {
    ensure!(!ours.is_empty(), "no corners of ours to compare pin capacitances at");
    let mut rows = Vec::new();
    for (position, (corner, values)) in ours.iter().enumerate() {
        ensure!(!ours[..position].iter().any(|(done, _)| done == corner), "corner {corner} is given twice");
        let kit_values = kit
            .iter()
            .find(|(kit_corner, _)| kit_corner == corner)
            .map(|(_, values)| values)
            .ok_or_else(|| anyhow!("the kit has no pin capacitances for corner {corner}"))?;
        let same = |a: &PinValue, b: &PinValue| a.cell == b.cell && a.pin == b.pin && a.attribute == b.attribute;
        let name = |value: &PinValue| format!("{corner} {} pin {} {}", value.cell, value.pin, value.attribute);

        // Ours against the kit
        let mut ours_alone = Vec::new();
        for (index, value) in values.iter().enumerate() {
            ensure!(!values[..index].iter().any(|other| same(other, value)), "{}: we write it twice", name(value));
            if !kit_values.iter().any(|other| same(other, value)) {
                ensure!(output_pad(&value.cell, &value.pin), "{}: the kit gives no such value", name(value));
                ours_alone.push(PinRow {
                    corner: corner.clone(),
                    cell: value.cell.clone(),
                    pin: value.pin.clone(),
                    attribute: value.attribute,
                    ours: Ours::Written(value.value),
                    kit: None,
                });
            }
        }

        // The kit against ours
        for (index, theirs) in kit_values.iter().enumerate() {
            ensure!(
                !kit_values[..index].iter().any(|other| same(other, theirs)),
                "{}: the kit gives it twice",
                name(theirs)
            );
            let ours = match values.iter().find(|value| same(value, theirs)) {
                Some(value) => Ours::Written(value.value),
                None if unmeasured_driving_pin(&theirs.cell, &theirs.pin) => Ours::NotWritten(DRIVEN),
                None => bail!("{}: the kit gives {} pF and we write none", name(theirs), number(theirs.value)),
            };
            rows.push(PinRow {
                corner: corner.clone(),
                cell: theirs.cell.clone(),
                pin: theirs.pin.clone(),
                attribute: theirs.attribute,
                ours,
                kit: Some(theirs.value),
            });
        }
        rows.extend(ours_alone);
        ensure!(rows.iter().any(|row| &row.corner == corner), "corner {corner}: no pin capacitances to compare");
    }
    Ok(rows)
}

fn unmeasured_driving_pin(cell: &str, pin: &str) -> bool {
    cells::characterised(cell).is_some_and(|spec| {
        spec.arcs.iter().any(|arc| arc.output == pin)
            && spec.pins.iter().any(|spec| spec.name == pin && spec.charge.is_none())
    })
}

/// Whether a pin is the pad of an output cell, which the kit's Liberty declares output and
/// gives no capacitance.
fn output_pad(cell: &str, pin: &str) -> bool {
    cells::characterised(cell).is_some_and(|spec| {
        spec.pins.iter().any(|spec| spec.name == pin && spec.is_pad && spec.three_state.is_none())
            && spec.arcs.iter().any(|arc| arc.output == pin)
    })
}

/// The report's section on pin capacitance.
pub fn section(rows: &[PinRow]) -> String {
    let mut text = String::new();
    writeln!(text, "## Pin capacitance\n").unwrap();
    writeln!(
        text,
        "Each capacitance, rise_capacitance and fall_capacitance that the kit gives for a pin of a built \
         cell stands beside ours with the ratio of ours to the kit's. The kit's Liberty declares the pad of an \
         output cell output and gives it none, so our driver-off figures for those pads stand alone. This table \
         reports and does not gate.\n"
    )
    .unwrap();
    writeln!(text, "| corner | cell | pin | attribute | ours (pF) | kit (pF) | ours / kit |").unwrap();
    writeln!(text, "|---|---|---|---|---:|---:|---:|").unwrap();
    for row in rows {
        let ours = match row.ours {
            Ours::Written(value) => number(value),
            Ours::NotWritten(reason) => format!("not written, as the pin {reason}"),
        };
        let ratio = row.ratio().map(|ratio| format!("{ratio:.3}")).unwrap_or_default();
        let kit = row.kit.map_or("none".to_string(), number);
        writeln!(
            text,
            "| {} | {} | {} | {} | {ours} | {kit} | {ratio} |",
            row.corner, row.cell, row.pin, row.attribute
        )
        .unwrap();
    }
    writeln!(text).unwrap();
    text.push_str(PAD_FINDINGS);
    if let Some(spans) = pad_spans(rows) {
        writeln!(text, "\n{spans}").unwrap();
    }
    text
}

/// How far the kit's pad capacitance of sg13g2_IOPadIn and ours move across the corners.
fn pad_spans(rows: &[PinRow]) -> Option<String> {
    let pad: Vec<&PinRow> = rows
        .iter()
        .filter(|row| row.cell == "sg13g2_IOPadIn" && row.pin == "pad" && row.attribute == "capacitance")
        .collect();
    let ours: Vec<f64> = pad
        .iter()
        .filter_map(|row| match row.ours {
            Ours::Written(value) => Some(value),
            Ours::NotWritten(_) => None,
        })
        .collect();
    let kit: Vec<f64> = pad.iter().filter_map(|row| row.kit).collect();
    if ours.len() < 2 || ours.len() != kit.len() {
        return None;
    }
    let span = |values: &[f64]| {
        let lowest = values.iter().copied().fold(f64::INFINITY, f64::min);
        let highest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        (lowest, highest, 100.0 * (highest - lowest) / lowest)
    };
    let (kit_low, kit_high, kit_pct) = span(&kit);
    let (ours_low, ours_high, ours_pct) = span(&ours);
    Some(format!(
        "The kit's figure also behaves unlike the netlist's devices. Across the {} corners of the pin capacitance \
         table it spans {} pF to {} pF, {kit_pct:.1}%, while ours spans {} pF to {} pF, {ours_pct:.1}%, as the \
         junction capacitances follow iovdd and temperature. A figure this flat would be held mostly by a \
         fixed capacitance such as that of the pad metal, but the kit's files do not say how the kit's figure \
         was made, so we cannot confirm it.",
        pad.len(),
        number(kit_low),
        number(kit_high),
        number(ours_low),
        number(ours_high)
    ))
}

/// What we found on the pad capacitance of sg13g2_IOPadIn. Each figure names the run that made it.
const PAD_FINDINGS: &str = "\
### The pad of sg13g2_IOPadIn

Our pad capacitance of sg13g2_IOPadIn is about half the kit's at every corner. This section gives what we know of \
the cause.

The kit's io netlist builds sg13g2_IOPadIn from sg13g2_DCNDiode, sg13g2_DCPDiode and sg13g2_LevelDown. The netlist \
holds no capacitor anywhere, and nothing on the pad node stands for the pad metal or the bond pad. The kit's ngspice \
model `bondpad` is an empty placeholder subcircuit. Our figure therefore holds only the charge of the two diode \
cells and of the input stage behind its rppd resistor. Whatever pad metal or bond pad capacitance the kit's figure \
may hold is absent from every deck we run.

The kit's netlist holds far less than the kit's figure at every bias. The decks iopadin_pad_small_signal_fast.sp \
and iopadin_pad_small_signal_slow.sp hold the pad at biases from 0 V to iovdd in 50 mV steps and take the \
capacitance from its admittance at 10 MHz. `cargo test --release --test second_simulation \
iopadin_pad_capacitance_agrees` runs them with `ngspice -b`, and runs our pad charge decks beside them with \
ngspice's default options and a largest step of 1 ps. It gave these figures.

| corner | mean over the swing (pF) | lowest (pF) | highest (pF) | ours, rise (pF) | ours, fall (pF) |
|---|---:|---:|---:|---:|---:|
| fast_1p65V_3p6V_m40C | 0.10736 | 0.10117 | 0.13147 | 0.10770 | 0.10766 |
| slow_1p08V_3p0V_125C | 0.11514 | 0.10896 | 0.13191 | 0.11550 | 0.11523 |

Our figures lie within 0.4% of the mean, so the charge we integrate is the charge the netlist holds. The highest \
capacitance at any bias of the sweep is below 60% of the kit's figure at the same corner.

The leakage correction is not the cause. In the pad charge decks of `cargo run --release -- build`, the static \
charge it takes out is 0.003% of the integrated charge on the rise and 0.07% on the fall at fast_1p65V_3p6V_m40C. \
The most it takes out at any corner is 0.25%, on the fall at slow_1p08V_3p0V_125C.

A raised gmin does not move the figure by 111%. `cargo test --release --test second_simulation \
iopadin_pad_capacitance_at_a_raised_gmin` runs the pad charge decks at fast_1p65V_3p6V_m40C with ngspice's default \
gmin and with `.option gmin=1e-10`. The rise went from 0.10770 pF to 0.10812 pF and the fall from 0.10766 pF to \
0.10807 pF, 0.4% on each edge.
";

#[cfg(test)]
mod tests {
    use super::*;

    fn value(cell: &str, pin: &str, attribute: &'static str, value: f64) -> PinValue {
        PinValue { cell: cell.to_string(), pin: pin.to_string(), attribute, value }
    }

    fn pad(attribute: &'static str, number: f64) -> PinValue {
        value("sg13g2_IOPadIn", "pad", attribute, number)
    }

    fn corner(values: Vec<PinValue>) -> Vec<CornerPins> {
        vec![("typ_1p2V_3p3V_25C".to_string(), values)]
    }

    #[test]
    fn ratio_of_ours_to_the_kit() {
        let rows = compare(
            &corner(vec![pad("capacitance", 0.11), pad("rise_capacitance", 0.44)]),
            &corner(vec![pad("rise_capacitance", 0.22), pad("capacitance", 0.22)]),
        )
        .unwrap();
        let ratios: Vec<(&str, Option<f64>)> = rows.iter().map(|row| (row.attribute, row.ratio())).collect();
        assert_eq!(ratios, [("rise_capacitance", Some(2.0)), ("capacitance", Some(0.5))]);
    }

    #[test]
    fn kit_value_on_a_driving_pin_is_listed_as_not_written() {
        let ours = vec![pad("capacitance", 0.11)];
        let kit = vec![value("sg13g2_IOPadIn", "p2c", "capacitance", 0.005), pad("capacitance", 0.22)];
        let rows = compare(&corner(ours), &corner(kit)).unwrap();
        assert_eq!(rows[0].ours, Ours::NotWritten(DRIVEN));
        assert_eq!(rows[0].ratio(), None);
        assert_eq!(rows[1].ours, Ours::Written(0.11));

        let text = section(&rows);
        assert!(
            text.contains(&format!(
                "| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | p2c | capacitance | not written, as the pin {DRIVEN} | 0.005 |  |"
            )),
            "{text}"
        );
        assert!(
            text.contains("| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | capacitance | 0.11 | 0.22 | 0.500 |"),
            "{text}"
        );
    }

    #[test]
    fn an_output_pad_stands_alone_after_the_kit_rows() {
        let ours = vec![
            value("sg13g2_IOPadOut4mA", "pad", "rise_capacitance", 0.11),
            value("sg13g2_IOPadOut4mA", "c2p", "capacitance", 0.043),
        ];
        let kit = vec![value("sg13g2_IOPadOut4mA", "c2p", "capacitance", 0.044)];
        let rows = compare(&corner(ours), &corner(kit)).unwrap();
        let listed: Vec<(&str, Option<f64>, Option<f64>)> =
            rows.iter().map(|row| (row.pin.as_str(), row.kit, row.ratio())).collect();
        assert_eq!(listed, [("c2p", Some(0.044), Some(0.043 / 0.044)), ("pad", None, None)]);
        let text = section(&rows);
        assert!(
            text.contains("| typ_1p2V_3p3V_25C | sg13g2_IOPadOut4mA | pad | rise_capacitance | 0.11 | none |  |"),
            "{text}"
        );

        // A three-state pad or a core pin of ours still needs the kit's value.
        for (cell, pin) in [("sg13g2_IOPadTriOut16mA", "pad"), ("sg13g2_IOPadOut4mA", "c2p")] {
            let ours = vec![value(cell, pin, "capacitance", 0.1)];
            let error = compare(&corner(ours), &corner(vec![pad("capacitance", 0.2)])).unwrap_err().to_string();
            assert!(error.contains("the kit gives no such value"), "{cell} {pin}: {error}");
        }
    }

    #[test]
    fn missing_counterpart_pin_fails() {
        // The kit gives an input pin's value that we do not write.
        let error = compare(
            &corner(vec![pad("capacitance", 0.1)]),
            &corner(vec![pad("capacitance", 0.2), pad("fall_capacitance", 0.2)]),
        )
        .unwrap_err()
        .to_string();
        assert!(
            error.contains("sg13g2_IOPadIn pin pad fall_capacitance: the kit gives 0.2 pF and we write none"),
            "{error}"
        );

        // We write a value the kit does not give.
        let error = compare(
            &corner(vec![pad("capacitance", 0.1), pad("fall_capacitance", 0.1)]),
            &corner(vec![pad("capacitance", 0.2)]),
        )
        .unwrap_err()
        .to_string();
        assert!(error.contains("fall_capacitance: the kit gives no such value"), "{error}");

        // A driving pin whose capacitance we measure has nothing to excuse.
        let kit = vec![value("sg13g2_IOPadInOut30mA", "pad", "capacitance", 0.3)];
        let error = compare(&corner(Vec::new()), &corner(kit)).unwrap_err().to_string();
        assert!(error.contains("we write none"), "{error}");
    }

    #[test]
    fn missing_corner_or_empty_corner_fails() {
        let one = vec![pad("capacitance", 0.1)];
        let error = compare(&corner(one.clone()), &[("slow_1p08V_3p0V_125C".to_string(), one.clone())]).unwrap_err();
        assert!(error.to_string().contains("no pin capacitances for corner typ_1p2V_3p3V_25C"), "{error}");

        let twice = [corner(one.clone()), corner(one.clone())].concat();
        let error = compare(&twice, &twice).unwrap_err();
        assert!(error.to_string().contains("given twice"), "{error}");

        let error = compare(&corner(Vec::new()), &corner(Vec::new())).unwrap_err();
        assert!(error.to_string().contains("no pin capacitances to compare"), "{error}");
        assert!(compare(&[], &corner(one)).is_err());
    }

    fn pad_row(corner: &str, ours: f64, kit: f64) -> PinRow {
        PinRow {
            corner: corner.to_string(),
            cell: "sg13g2_IOPadIn".to_string(),
            pin: "pad".to_string(),
            attribute: "capacitance",
            ours: Ours::Written(ours),
            kit: Some(kit),
        }
    }

    #[test]
    fn pad_spans_in_either_order() {
        let rows = vec![
            pad_row("typ_1p2V_3p3V_25C", 0.11, 0.2207),
            pad_row("fast_1p65V_3p6V_m40C", 0.1, 0.22),
            pad_row("slow_1p08V_3p0V_125C", 0.12, 0.221),
        ];
        let mut reversed = rows.clone();
        reversed.reverse();
        for rows in [rows, reversed] {
            let text = pad_spans(&rows).unwrap();
            assert!(text.contains("Across the 3 corners"), "{text}");
            assert!(text.contains("it spans 0.22 pF to 0.221 pF, 0.5%"), "{text}");
            assert!(text.contains("ours spans 0.1 pF to 0.12 pF, 20.0%"), "{text}");
        }

        // One corner has no span, and two have one.
        let two = [pad_row("typ_1p2V_3p3V_25C", 0.11, 0.2207), pad_row("fast_1p65V_3p6V_m40C", 0.1, 0.22)];
        assert_eq!(pad_spans(&two[..1]), None);
        assert!(pad_spans(&two).is_some());
        assert!(section(&two[..1]).contains("### The pad of sg13g2_IOPadIn"));
    }

    #[test]
    fn values_given_twice_fail() {
        let twice = vec![pad("capacitance", 0.1), pad("capacitance", 0.1)];
        assert!(compare(&corner(twice.clone()), &corner(vec![pad("capacitance", 0.2)])).is_err());
        assert!(compare(&corner(vec![pad("capacitance", 0.1)]), &corner(twice)).is_err());
    }

    fn kit_corners() -> Vec<String> {
        vec![
            "typ_1p2V_3p3V_25C",
            "typ_1p5V_3p3V_25C",
            "slow_1p08V_3p0V_125C",
            "slow_1p35V_3p0V_125C",
            "fast_1p32V_3p6V_m40C",
            "fast_1p65V_3p6V_m40C",
        ]
        .into_iter()
        .map(String::from)
        .collect()
    }

    #[test]
    fn kit_gives_the_pad_of_sg13g2_iopadin_and_the_c2p_of_sg13g2_iopadout4ma() {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set");
        let folder = Path::new(&root).join(crate::kit::KIT).join("libs.ref/sg13g2_io/lib");
        for corner in kit_corners() {
            let path = folder.join(format!("sg13g2_io_{corner}.lib"));
            let values = read_pins(&path, &["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]).unwrap();
            let pins: Vec<String> = values.iter().map(|value| format!("{} {}", value.cell, value.pin)).collect();
            assert_eq!(pins.len(), 6, "{corner}: {pins:?}");
            assert!(pins[..3].iter().all(|pin| pin == "sg13g2_IOPadIn pad"), "{corner}: {pins:?}");
            assert!(pins[3..].iter().all(|pin| pin == "sg13g2_IOPadOut4mA c2p"), "{corner}: {pins:?}");
            let rows = compare(&[(corner.clone(), values.clone())], &[(corner.clone(), values)]).unwrap();
            assert!(rows.iter().all(|row| row.ratio() == Some(1.0)));
        }
    }

    #[test]
    fn a_corner_compares_the_cells_its_library_holds() {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set");
        let kit = crate::kit::Kit::open(Path::new(&root), crate::kit::KIT).unwrap();
        let build = std::env::temp_dir().join(format!("wholepad-pins-{}", std::process::id()));
        let corner = "typ_1p2V_3p3V_25C";
        let path = liberty_path(&build, corner);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();

        // The committed typ sample with every cell group but the first two cut out
        let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("reports/wholepad_sg13g2_io_{corner}.lib"));
        let text = std::fs::read_to_string(sample).unwrap();
        let starts: Vec<usize> = text.match_indices("\n  cell (").map(|(at, _)| at + 1).collect();
        let end = text.rfind("}\n").unwrap();
        let kept = text[..starts[0]].to_string() + &text[starts[0]..starts[2]] + &text[end..];
        std::fs::write(&path, kept).unwrap();

        let rows = compare_corners(&kit, &[corner], &build).unwrap();
        let mut cells: Vec<&str> = rows.iter().map(|row| row.cell.as_str()).collect();
        cells.dedup();
        assert_eq!(cells, ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]);
        std::fs::remove_dir_all(build).unwrap();
    }
}
