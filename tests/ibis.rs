use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use wholepad::char::cells::{self, CellSpec, Edge};
use wholepad::char::ibis::{self, Currents, PadSweep, Transfer};
use wholepad::char::library::Plan;
use wholepad::char::model::{Column, DriverState, IvKind};
use wholepad::char::netlists::{self, Netlist};
use wholepad::char::recipe;
use wholepad::char::waveform::{Fixture, WaveformRun};
use wholepad::check::iv_recheck::{self, Pad, SweepKey};
use wholepad::kit::liberty::read_pins;
use wholepad::kit::{Corner, Kit};
use wholepad::spice::runner::Runner;
use wholepad::views::liberty::number;

mod common;

use common::{close, edited};

const CORNER: &str = "typ_1p2V_3p3V_25C";
const OUT_4MA: &str = "sg13g2_IOPadOut4mA";
const SAMPLE: &str = "reports/wholepad_sg13g2_io_typ_1p2V_3p3V_25C.lib";

struct Bench {
    kit: Kit,
    runner: Runner,
    repaired: PathBuf,
    netlists: BTreeMap<String, Netlist>,
    root: PathBuf,
}

impl Bench {
    fn new(name: &str, cells: &[&str]) -> Bench {
        let kit = common::kit();
        let runner = common::runner(&kit, common::folder(name), 1);
        let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
        let netlists = cells
            .iter()
            .map(|cell| (cell.to_string(), netlists::prepare(&repaired, &runner.build, cell, None).unwrap()))
            .collect();
        Bench { kit, runner, repaired, netlists, root: PathBuf::from(env!("CARGO_MANIFEST_DIR")) }
    }

    fn plan(&self) -> Plan<'_> {
        Plan {
            kit: &self.kit,
            runner: &self.runner,
            root: &self.root,
            build: &self.runner.build,
            netlists: &self.netlists,
            recipes: &recipe::ADOPTED,
        }
    }

    fn corner(&self) -> &Corner {
        self.kit.corner(CORNER).unwrap()
    }

    fn netlist(&self, cell: &str) -> &Netlist {
        &self.netlists[cell]
    }

    fn by_hand(&self, deck: &str, expect: &[&str]) -> (BTreeMap<String, f64>, PathBuf) {
        let folder = self.runner.build.join("by-hand");
        (common::by_hand(&self.kit, "ibis", deck, &folder, &self.repaired, expect), folder)
    }

    fn sweep(&self, cell: &'static CellSpec, state: DriverState) -> ibis::Sweep {
        let netlist = self.netlist(cell.name);
        let sweep = PadSweep { corner: self.corner(), cell, state };
        let deck = sweep.deck(&netlist.ports, &netlist.path).unwrap();
        sweep.read(&self.runner.run(&deck).unwrap(), &deck).unwrap()
    }

    fn c_comp(&self, cell: &'static CellSpec) -> f64 {
        let plan = self.plan();
        let mut sum = 0.0;
        for edge in [Edge::Rise, Edge::Fall] {
            let charge = ibis::pad_charge(&plan, self.corner(), cell, edge).unwrap();
            let deck = ibis::charge_deck(&plan, &charge).unwrap();
            sum += charge.capacitance(&self.runner.run(&deck).unwrap()).unwrap();
        }
        sum / 2.0
    }
}

fn cell(name: &str) -> &'static CellSpec {
    cells::characterised(name).unwrap()
}

#[test]
fn pulldown_of_out4ma_agrees_with_a_deck_written_apart() {
    let bench = Bench::new("ibis-pulldown", &[OUT_4MA]);
    let out = cell(OUT_4MA);
    let currents = Currents {
        vcc: 3300,
        high: None,
        low: Some(bench.sweep(out, DriverState::Low)),
        off: bench.sweep(out, DriverState::Off),
    };
    let ours = IvKind::Pulldown.current(&currents, 4200).unwrap();

    let (second, _) = bench.by_hand("out4ma_pulldown.sp", &["driven_low", "driver_off", "pulldown"]);
    eprintln!(
        "ours {ours:e} A, by hand {:e} A ({:e} A driven low, {:e} A off)",
        second["pulldown"], second["driven_low"], second["driver_off"]
    );
    assert!(close(ours, second["pulldown"], 0.5), "ours {ours:e} A, by hand {:e} A", second["pulldown"]);

    // At 4.2 V the driver-off current is large enough that the pad current driven low
    // alone, or the two added, falls outside the tolerance.
    let (low, off) = (second["driven_low"], second["driver_off"]);
    assert!(!close(low, second["pulldown"], 0.5) && !close(low + off, second["pulldown"], 0.5), "{low:e} A, {off:e} A");
}

#[test]
fn c_comp_of_out4ma_agrees_with_a_small_signal_run() {
    let bench = Bench::new("ibis-c-comp", &[OUT_4MA]);
    let out = cell(OUT_4MA);
    let (second, _) = bench.by_hand("out4ma_pad_small_signal.sp", &["pad_capacitance"]);
    let small_signal = second["pad_capacitance"] * 1e12;
    let ours = bench.c_comp(out);
    eprintln!("ours {ours} pF, small signal {small_signal} pF");
    assert!(close(ours, small_signal, 2.0), "ours {ours} pF, small signal {small_signal} pF");

    // We edit the rendered deck's n gate source alone, so that the driver pulls the pad
    // low while it is ramped. Each edge must then give a figure outside the tolerance or a
    // charge of the wrong sign, which the measurement refuses, and the deck must run.
    let plan = bench.plan();
    for edge in [Edge::Rise, Edge::Fall] {
        let charge = ibis::pad_charge(&plan, bench.corner(), out, edge).unwrap();
        let deck = ibis::charge_deck(&plan, &charge).unwrap();
        let on = edited(&deck, "driver-on", "Vforce_ngate xdut.ngate iovss 0\n", "");
        let outcome =
            bench.runner.run(&on).unwrap_or_else(|error| panic!("{} with the driver on: {error:#}", edge.name()));
        match charge.capacitance(&outcome) {
            Ok(driven) => {
                eprintln!("{} with the driver on: {driven} pF", edge.name());
                assert!(!close(driven, small_signal, 2.0), "{}: {driven} pF with the driver on", edge.name());
            }
            Err(error) => {
                let error = format!("{error:#}");
                eprintln!("{} with the driver on is refused: {error}", edge.name());
                assert!(error.contains("took a charge of the wrong sign"), "{}: {error}", edge.name());
            }
        }
    }
}

#[test]
fn c_comp_equals_the_liberty_pad_capacitance() {
    // Every pad but that of sg13g2_IOPadIn drives.
    let names = &cells::LIBRARY[1..];
    assert!(!names.contains(&"sg13g2_IOPadIn"));
    let bench = Bench::new("ibis-c-comp-liberty", names);
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join(SAMPLE);
    let pins = read_pins(&sample, names).unwrap();
    for &name in names {
        let liberty = pins
            .iter()
            .find(|value| value.cell == name && value.pin == "pad" && value.attribute == "capacitance")
            .unwrap_or_else(|| panic!("{SAMPLE} has no pad capacitance of {name}"));
        let ours = bench.c_comp(cell(name));
        eprintln!("{name}: C_comp {ours} pF, {SAMPLE} {} pF", liberty.value);
        assert_eq!(number(ours), number(liberty.value), "{name}");
    }
}

/// The first line of a wrdata file of p2c past `threshold`, in the sweep's order, and
/// the line before it, as pad voltages.
fn first_past(path: &Path, threshold: f64, rising: bool) -> (f64, f64) {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let points: Vec<(f64, f64)> = text
        .lines()
        .map(|line| {
            let words: Vec<f64> = line.split_whitespace().map(|word| word.parse().unwrap()).collect();
            assert_eq!(words.len(), 2, "{line:?} in {}", path.display());
            (words[0], words[1])
        })
        .collect();
    assert!(points.len() > 3000, "{} holds {} points", path.display(), points.len());
    let past = |p2c: f64| if rising { p2c > threshold } else { p2c < threshold };
    let index = points.iter().position(|&(_, p2c)| past(p2c)).expect("p2c never passes its threshold");
    assert!(index > 0, "p2c starts past its threshold");
    (points[index - 1].0, points[index].0)
}

#[test]
fn receiver_thresholds_agree_with_a_reading_of_the_transfer_sweep() {
    let name = "sg13g2_IOPadIn";
    let bench = Bench::new("ibis-transfer", &[name]);
    let corner = bench.corner();
    let netlist = bench.netlist(name);
    let (_, folder) = bench.by_hand("in_transfer.sp", &[]);
    for (edge, file, share) in [(Edge::Rise, "rising.txt", 0.9), (Edge::Fall, "falling.txt", 0.1)] {
        let transfer = Transfer { corner, cell: cell(name), edge };
        let deck = transfer.deck(&netlist.ports, &netlist.path).unwrap();
        let ours = transfer.read(&bench.runner.run(&deck).unwrap(), &deck).unwrap();
        let (before, at) = first_past(&folder.join(file), share * corner.vdd, edge == Edge::Rise);
        eprintln!("{}: ours {ours} V, by hand between {before} V and {at} V", edge.name());
        let (low, high) = (before.min(at), before.max(at));
        assert!(low <= ours && ours <= high, "{}: ours {ours} V, by hand between {before} V and {at} V", edge.name());
    }
}

#[test]
fn a_sweep_that_ends_early_fails() {
    let bench = Bench::new("ibis-early", &[OUT_4MA]);
    let netlist = bench.netlist(OUT_4MA);
    let sweep = PadSweep { corner: bench.corner(), cell: cell(OUT_4MA), state: DriverState::Off };
    let deck = sweep.deck(&netlist.ports, &netlist.path).unwrap();
    bench.runner.run(&deck).unwrap();

    // From 5 V on, a node has no real solution, so ngspice aborts the sweep there.
    let aborted = edited(
        &deck,
        "aborted",
        "Vpad pad 0 0\n",
        "Vpad pad 0 0\nBnoroot noroot 0 I = v(pad) > 5 ? 1e-3 * (v(noroot) * v(noroot) + 1) : 0\nRnoroot noroot 0 1k\n",
    );
    // The sweep stops at 5 V as it was told to.
    let cut = edited(&deck, "cut", ".dc Vpad -3.900 7.225 0.025\n", ".dc Vpad -3.900 5.000 0.025\n");
    for deck in [aborted, cut] {
        match bench.runner.run(&deck) {
            Ok(outcome) => panic!("{} gave {} points and {} figures", deck.name, outcome.points, outcome.figures.len()),
            Err(error) => eprintln!("{} is refused: {error:#}", deck.name),
        }
    }
}

#[test]
fn every_ibis_deck_ties_the_substrate_to_iovss() {
    let names = ["sg13g2_IOPadIn", OUT_4MA];
    let bench = Bench::new("ibis-substrate", &names);
    let plan = bench.plan();
    let corner = bench.corner();
    let (input, out) = (cell(names[0]), cell(OUT_4MA));
    let netlist = bench.netlist(OUT_4MA);

    let mut decks = Vec::new();
    for state in [DriverState::High, DriverState::Low, DriverState::Off] {
        decks.push(PadSweep { corner, cell: out, state }.deck(&netlist.ports, &netlist.path).unwrap());
    }
    let receiver = bench.netlist(names[0]);
    decks.push(Transfer { corner, cell: input, edge: Edge::Rise }.deck(&receiver.ports, &receiver.path).unwrap());
    decks.push(ibis::charge_deck(&plan, &ibis::pad_charge(&plan, corner, out, Edge::Fall).unwrap()).unwrap());
    let waveform = WaveformRun { corner, cell: out, edge: Edge::Rise, fixture: Fixture::Power, slew: 0.02 };
    decks.push(waveform.deck(netlist, plan.recipe(corner).unwrap()).unwrap());

    // The recheck runs on the kit's own netlist rather than our copies.
    let text = std::fs::read_to_string(&bench.kit.io_netlist).unwrap();
    let pad = Pad::read(&text, OUT_4MA).unwrap();
    let key = SweepKey { model: OUT_4MA.to_string(), column: Column::Typ, state: DriverState::Off };
    decks.push(iv_recheck::deck(&bench.kit, &key, &pad, &[-3600, 0, 7200], None).unwrap());

    for deck in &decks {
        let lines: Vec<&str> = deck.text.lines().map(str::trim).collect();
        assert!(lines.contains(&".global sub!"), "{} does not declare sub! global", deck.name);
        let ties: Vec<&&str> = lines.iter().filter(|line| line.to_lowercase().starts_with("vsubstrate")).collect();
        assert_eq!(ties, [&"Vsubstrate sub! iovss 0"], "{}", deck.name);
    }
}
