use std::collections::BTreeMap;
use std::path::PathBuf;

use wholepad::char::cells;
use wholepad::char::library::Plan;
use wholepad::char::model::{Column, Waveform};
use wholepad::char::netlists;
use wholepad::char::recipe;
use wholepad::char::waveform;

mod common;

const OUT_4MA: &str = "sg13g2_IOPadOut4mA";

/// The time at which straight lines between rows first reach `level`, walking the rows
/// from the first one.
fn by_hand(times: &[f64], volts: &[f64], level: f64) -> f64 {
    let rising = volts[volts.len() - 1] > volts[0];
    for row in 1..times.len() {
        let reached = if rising { volts[row] >= level } else { volts[row] <= level };
        if reached {
            let (t0, t1, v0, v1) = (times[row - 1], times[row], volts[row - 1], volts[row]);
            eprintln!("{level} V lies between {v0} V at {t0:e} s and {v1} V at {t1:e} s");
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0);
        }
    }
    panic!("the rows never reach {level} V");
}

/// dV and dt from 20% to 80% of the swing between the first and last rows of one column.
fn ramp_by_hand(waveform: &Waveform, column: Column) -> (f64, f64) {
    let (times, volts) = (&waveform.times, &waveform.volts[column as usize]);
    let (first, last) = (volts[0], volts[volts.len() - 1]);
    let lower = first + 0.2 * (last - first);
    let upper = first + 0.8 * (last - first);
    (0.6 * (last - first).abs(), by_hand(times, volts, upper) - by_hand(times, volts, lower))
}

fn close(ours: (f64, f64), hand: (f64, f64)) -> bool {
    (ours.0 - hand.0).abs() <= 1e-9 * hand.0 && (ours.1 - hand.1).abs() <= 1e-9 * hand.1
}

#[test]
fn out4ma_ramp_is_twenty_to_eighty_percent_of_its_waveform_rows() {
    let kit = common::kit();
    let runner = common::runner(&kit, common::folder("ibis-ramp"), 4);
    let (repaired, _) = netlists::write_repaired(&kit, &runner.build).unwrap();
    let netlist = netlists::prepare(&repaired, &runner.build, OUT_4MA, None).unwrap();
    let netlists = BTreeMap::from([(OUT_4MA.to_string(), netlist)]);
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let plan = Plan {
        kit: &kit,
        runner: &runner,
        root: &root,
        build: &runner.build,
        netlists: &netlists,
        recipes: &recipe::ADOPTED,
    };
    let corners = Column::ALL.map(|column| kit.corner(column.corner()).unwrap());
    let cell = cells::characterised(OUT_4MA).unwrap();
    let done = waveform::waveforms(&plan, corners, &[cell]).unwrap();
    assert_eq!(done.runs, 12);
    let driven = &done.drivers[0];
    let vcc = corners.map(|corner| corner.iovdd);
    let ramp = waveform::ramp(&driven.rising, &driven.falling, vcc).unwrap();

    // The rise is read from the rising table into 50 ohm to iovss and the fall from the
    // falling table into 50 ohm to iovdd, each the first of its list or the second.
    let [rise_into_ground, rise_into_power] = [&driven.rising[0], &driven.rising[1]];
    let [fall_into_ground, fall_into_power] = [&driven.falling[0], &driven.falling[1]];
    assert_eq!((rise_into_ground.v_fixture, rise_into_ground.r_fixture), ([0.0; 3], 50.0));
    assert_eq!((fall_into_power.v_fixture, fall_into_power.r_fixture), (vcc, 50.0));
    for column in [Column::Typ, Column::Min] {
        let slot = column as usize;
        let rise = ramp_by_hand(rise_into_ground, column);
        let fall = ramp_by_hand(fall_into_power, column);
        eprintln!(
            "{}: rise ours {:?}, by hand {rise:?}; fall ours {:?}, by hand {fall:?}",
            column.name(),
            ramp.rise[slot],
            ramp.fall[slot]
        );
        assert!(close(ramp.rise[slot], rise), "{}: rise {:?} against {rise:?}", column.name(), ramp.rise[slot]);
        assert!(close(ramp.fall[slot], fall), "{}: fall {:?} against {fall:?}", column.name(), ramp.fall[slot]);

        // The other tables of the same driver, the swapped edge and half the slope fail.
        for other in [rise_into_power, fall_into_ground] {
            assert!(!close(ramp.rise[slot], ramp_by_hand(other, column)), "{}", column.name());
        }
        assert!(!close(ramp.rise[slot], fall) && !close(ramp.fall[slot], rise), "{}", column.name());
        assert!(!close(ramp.rise[slot], (rise.0, 2.0 * rise.1)), "{}", column.name());
    }
}
