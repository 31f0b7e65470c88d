use std::collections::BTreeMap;

use wholepad::char::model::Column;
use wholepad::check::iv_recheck::{self, Pad, State, SweepKey};
use wholepad::spice::runner::Deck;

mod common;

const CELL: &str = "sg13g2_IOPadOut4mA";

/// The pad of `CELL` with its driver off at typ, held at one voltage by a source that the
/// sweep steps itself, unlike the recheck's index and pwl().
fn direct_deck(kit: &wholepad::kit::Kit, volts: f64) -> Deck {
    let corner = kit.corner(Column::Typ.corner()).unwrap();
    let text = format!(
        "* {CELL} off at {volts} V, swept directly\n\
         * point_limit = 3\n\
         .lib cornerMOSlv.lib {mos}\n.lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerDIO.lib {dio}\n\
         .include {netlist}\n\
         .global sub!\nVsubstrate sub! iovss 0\n.temp {temperature}\n\
         Vvss vss 0 0\nVvdd vdd 0 {vdd}\nViovss iovss 0 0\nViovdd iovdd 0 {iovdd}\n\
         Vc2p c2p 0 0\nVforce_ngate xdut.ngate iovss 0\nVforce_pgate xdut.pgate iovdd 0\n\
         Vpad pad 0 0\nXdut vss vdd iovss iovdd c2p pad {CELL}\n\
         .dc Vpad {start} {end} 0.001\n\
         .meas dc current find i(Vpad) at={volts}\n.end\n",
        mos = corner.sections.mos,
        res = corner.sections.res,
        dio = corner.sections.dio,
        netlist = kit.io_netlist.display(),
        temperature = corner.temperature,
        vdd = corner.vdd,
        iovdd = corner.iovdd,
        start = volts - 0.001,
        end = volts + 0.001,
    );
    Deck { name: "direct".to_string(), text, expect: vec!["current".to_string()] }
}

#[test]
fn a_sweep_point_is_the_operating_point_at_its_voltage() {
    let kit = common::kit();
    let runner = common::runner(&kit, common::folder("iv-recheck"), 2);
    let netlist = std::fs::read_to_string(&kit.io_netlist).unwrap();
    let pad = Pad::read(&netlist, CELL).unwrap();
    let key = SweepKey { model: CELL.to_string(), column: Column::Typ, state: State::Off };
    let voltages = [-1234, 777, 4100, 5321];
    let deck = iv_recheck::deck(&kit, &key, &pad, &voltages, None).unwrap();
    assert!(deck.text.contains(&format!(".include {}\n", kit.io_netlist.display())), "the kit's own file by its path");
    assert!(deck.text.contains("Vforce_ngate xdut.ngate iovss 0\nVforce_pgate xdut.pgate iovdd 0"));

    let sweep = runner.run_fresh(&deck).unwrap();
    assert_eq!(sweep.points, voltages.len() + 1);
    let currents: BTreeMap<i32, f64> =
        voltages.iter().enumerate().map(|(index, pad)| (*pad, sweep.figures[&format!("current_{index}")])).collect();

    // Above iovdd the pad clamps into iovdd and below iovss it draws from iovss, and the
    // recheck counts current into the pad as positive.
    assert!(currents[&5321] > 1e-3, "{currents:?}");
    assert!(currents[&-1234] < -1e-3, "{currents:?}");

    // The direct deck's source sits on the pad, so its current runs out of the pad. The two
    // decks reach 4.1 V from different solutions, and ngspice converges each to its reltol
    // of 1e-3. A straight line from 0.777 V would miss by far more.
    let direct = runner.run_fresh(&direct_deck(&kit, 4.1)).unwrap();
    let into_pad = -direct.figures["current"];
    assert!((currents[&4100] - into_pad).abs() <= 1e-3 * into_pad.abs(), "{} against {into_pad}", currents[&4100]);
    let line = currents[&777] + (currents[&5321] - currents[&777]) * (4100.0 - 777.0) / (5321.0 - 777.0);
    assert!((line - into_pad).abs() > 0.5 * into_pad.abs(), "{line} against {into_pad}");
}
