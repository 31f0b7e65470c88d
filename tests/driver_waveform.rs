use std::collections::BTreeMap;
use std::path::Path;

use wholepad::char::cells::Edge;
use wholepad::char::driver_waveform::{DRIVER, DriverWaveform, liberty_name};
use wholepad::char::library::Plan;
use wholepad::char::{netlists, recipe};
use wholepad::kit::liberty::read_driver_waveforms;

mod common;

use common::{close, kit};

const CORNER: &str = "typ_1p2V_3p3V_25C";

/// The committed Liberty sample of the same corner.
const SAMPLE: &str = "reports/wholepad_sg13g2_io_typ_1p2V_3p3V_25C.lib";

/// The waveform's time at a share of its swing, on the straight line between its points.
fn time_at(waveform: &DriverWaveform, share: f64) -> f64 {
    let k = waveform.shares.windows(2).position(|pair| pair[0] <= share && share <= pair[1]).unwrap();
    let (s0, s1, t0, t1) = (waveform.shares[k], waveform.shares[k + 1], waveform.times[k], waveform.times[k + 1]);
    t0 + (t1 - t0) * (share - s0) / (s1 - s0)
}

#[test]
fn the_pad_edge_agrees_with_a_deck_written_apart() {
    let kit = kit();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = common::folder("driver-waveform");
    let runner = common::runner(&kit, build.clone(), 2);
    let (repaired, _) = netlists::write_repaired(&kit, &build).unwrap();
    let netlists = BTreeMap::from([(DRIVER.to_string(), netlists::prepare(&repaired, &build, DRIVER, None).unwrap())]);
    let plan = Plan { kit: &kit, runner: &runner, root, build: &build, netlists: &netlists, recipes: &recipe::ADOPTED };
    let corner = kit.corner(CORNER).unwrap();
    let waveforms = plan.driver_waveforms(&[corner]).remove(CORNER).unwrap().unwrap();

    let names: Vec<String> = ["rise", "fall"]
        .iter()
        .flat_map(|edge| ["10", "20", "50", "80", "90", "98"].map(|share| format!("{edge}_{share}")))
        .collect();
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let hand = common::by_hand(&kit, "driver_waveform", "out30ma_edges.sp", &build.join("by-hand"), &repaired, &names);

    // Each share's time after the 10% point, in units of the 10% to 90% time.
    for (edge, other) in [(Edge::Rise, Edge::Fall), (Edge::Fall, Edge::Rise)] {
        let at = |share: &str| hand[&format!("{}_{share}", edge.name())];
        let span = at("90") - at("10");
        let ours = waveforms.edge(edge);
        for (share, name) in [(0.2, "20"), (0.5, "50"), (0.8, "80"), (0.98, "98")] {
            let second = (at(name) - at("10")) / span;
            let found = time_at(ours, share) - time_at(ours, 0.1);
            eprintln!("{CORNER} {} {name}%: ours {found:.5}, by hand {second:.5}", edge.name());
            assert!(close(found, second, 1.0), "{} {name}%: ours {found}, by hand {second}", edge.name());
        }

        // The other edge's waveform misses near the far rail, so a swapped pair would fail.
        let second = (at("98") - at("10")) / span;
        let swapped = time_at(waveforms.edge(other), 0.98) - time_at(waveforms.edge(other), 0.1);
        assert!(!close(swapped, second, 1.0), "{} 98%: the {} waveform gives {swapped}", edge.name(), other.name());
    }

    // The committed sample holds the same waveforms, scaled to each input transition, within
    // the noise of a run made again.
    let (tables, pins) = read_driver_waveforms(&root.join(SAMPLE), &["sg13g2_IOPadIn"]).unwrap();
    assert_eq!(pins.len(), 1, "{pins:?}");
    for edge in [Edge::Rise, Edge::Fall] {
        let table = tables.iter().find(|table| table.name == liberty_name(edge)).unwrap();
        let ours = waveforms.edge(edge);
        assert_eq!(table.index_2, ours.shares);
        for (slew, row) in table.index_1.iter().zip(&table.values) {
            for (written, expected) in row.iter().zip(ours.scaled(corner, *slew)) {
                assert!(
                    (written - expected).abs() <= 1e-4 * expected.abs() + 1e-6,
                    "{} at {slew} ns: {written} in the sample, {expected} from the run",
                    edge.name()
                );
            }
        }
    }
}
