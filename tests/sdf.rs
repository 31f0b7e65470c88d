use std::path::{Path, PathBuf};

use wholepad::check::agreement::{self, Agreement};
use wholepad::kit::liberty::read_tables;
use wholepad::views::sdf::{self, Iopath, OutputEdge};

mod common;

const SAMPLE: &str = "fast_1p65V_3p6V_m40C";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The library committed in reports/, which the build does not touch.
fn sample() -> PathBuf {
    root().join(format!("reports/wholepad_sg13g2_io_{SAMPLE}.lib"))
}

fn iopaths(liberty_file: &Path) -> Vec<Iopath> {
    let (instances, stated) = sdf::read_cases(root()).unwrap();
    sdf::iopaths_from(liberty_file, &instances, &stated).unwrap()
}

fn delay(iopaths: &[Iopath], arc: &str, edge: OutputEdge) -> f64 {
    let iopath = iopaths.iter().find(|iopath| iopath.arc.label() == arc).unwrap();
    iopath.delays.iter().find(|delay| delay.edge == edge).unwrap().value
}

/// The four table values around a point, as [index_1 low, index_1 high] by [index_2 low, index_2 high].
fn neighbours(cell: &str, input: &str, output: &str, timing_type: &str, kind: &str, at: (f64, f64)) -> [[f64; 2]; 2] {
    let tables = read_tables(&sample(), &[cell]).unwrap();
    let found = tables
        .iter()
        .find(|table| {
            table.pin == output && table.related_pin == input && table.timing_type == timing_type && table.kind == kind
        })
        .unwrap();
    let table = &found.table;
    let i = table.index_1.iter().position(|&x| x == at.0).unwrap();
    let j = table.index_2.iter().position(|&x| x == at.1).unwrap();
    [[table.values[i][j], table.values[i][j + 1]], [table.values[i + 1][j], table.values[i + 1][j + 1]]]
}

#[test]
fn one_value_of_each_kind_of_arc_worked_by_hand() {
    let iopaths = iopaths(&sample());

    // out4ma c2p to pad rise, combinational, at 0.2 ns and 5 pF plus the pad's
    // rise_capacitance of 0.104549 pF, 5.104549 pF. Our index holds that capacitance too.
    // index_1 0.17 and 0.33, index_2 4.104549 and 7.104549.
    // Along the transition (0.2 - 0.17) / (0.33 - 0.17) = 0.1875 of the way:
    //   at 4.104549 pF 1.82651 + 0.1875 * (1.86237 - 1.82651) = 1.83323375
    //   at 7.104549 pF 2.72623 + 0.1875 * (2.76209 - 2.72623) = 2.73295375
    // Along the load (5.104549 - 4.104549) / 3 = 1/3 of the way:
    //   1.83323375 + (2.73295375 - 1.83323375) / 3 = 2.13314042 ns
    let values = neighbours("sg13g2_IOPadOut4mA", "c2p", "pad", "combinational", "cell_rise", (0.17, 4.104549));
    assert_eq!(values, [[1.82651, 2.72623], [1.86237, 2.76209]]);
    let by_hand = 2.13314042;
    let ours = delay(&iopaths, "out4ma c2p -> pad", OutputEdge::Rise);
    assert!((ours - by_hand).abs() < 1e-6, "ours {ours} ns, by hand {by_hand} ns");

    // triout16ma c2p_en to pad z1, three_state_enable cell_rise, at 0.2 ns and 5 pF plus the
    // pad's rise_capacitance of 0.152038 pF, 5.152038 pF. Our index holds that capacitance too.
    // index_1 0.17 and 0.33, index_2 4.152038 and 7.152038.
    //   at 4.152038 pF 1.23905 + 0.1875 * (1.2471 - 1.23905) = 1.240559375
    //   at 7.152038 pF 1.47626 + 0.1875 * (1.48431 - 1.47626) = 1.477769375
    // Along the load (5.152038 - 4.152038) / 3 = 1/3 of the way:
    //   1.240559375 + 0.23721 / 3 = 1.240559375 + 0.07907 = 1.319629375 ns
    let at = (0.17, 4.152038);
    let values = neighbours("sg13g2_IOPadTriOut16mA", "c2p_en", "pad", "three_state_enable", "cell_rise", at);
    assert_eq!(values, [[1.23905, 1.47626], [1.2471, 1.48431]]);
    let by_hand = 1.319629375;
    let ours = delay(&iopaths, "triout16ma c2p_en -> pad", OutputEdge::ZToOne);
    assert!((ours - by_hand).abs() < 1e-6, "ours {ours} ns, by hand {by_hand} ns");

    // triout16ma c2p_en to pad 0z, three_state_disable cell_rise, at the same point. Each row
    // repeats one value, so only the transition counts:
    //   0.70365 + 0.1875 * (0.71991 - 0.70365) = 0.70365 + 0.00304875 = 0.70669875 ns
    let values = neighbours("sg13g2_IOPadTriOut16mA", "c2p_en", "pad", "three_state_disable", "cell_rise", at);
    assert_eq!(values, [[0.70365, 0.70365], [0.71991, 0.71991]]);
    let by_hand = 0.70669875;
    let ours = delay(&iopaths, "triout16ma c2p_en -> pad", OutputEdge::ZeroToZ);
    assert!((ours - by_hand).abs() < 1e-6, "ours {ours} ns, by hand {by_hand} ns");

    // in pad to p2c rise at 0.3 ns and 0.1 pF. index_1 0.24 and 0.36, index_2 0.096 and 0.12.
    // Along the transition (0.3 - 0.24) / 0.12 = 0.5 of the way:
    //   at 0.096 pF 0.057408 + 0.5 * (0.03951 - 0.057408) = 0.048459
    //   at 0.12 pF 0.065368 + 0.5 * (0.047455 - 0.065368) = 0.0564115
    // Along the load (0.1 - 0.096) / 0.024 = 1/6 of the way:
    //   0.048459 + (0.0564115 - 0.048459) / 6 = 0.048459 + 0.0013254 = 0.0497844 ns
    let values = neighbours("sg13g2_IOPadIn", "pad", "p2c", "combinational", "cell_rise", (0.24, 0.096));
    assert_eq!(values, [[0.057408, 0.065368], [0.03951, 0.047455]]);
    let by_hand = 0.0497844;
    let ours = delay(&iopaths, "in pad -> p2c", OutputEdge::Rise);
    assert!((ours - by_hand).abs() < 1e-6, "ours {ours} ns, by hand {by_hand} ns");

    // The six values of the enable and disable in SDF order 01 10 0z z1 1z z0.
    let six = &iopaths.iter().find(|iopath| iopath.arc.label() == "triout16ma c2p_en -> pad").unwrap().delays;
    assert_eq!((six[0].value, six[3].value), (six[3].value, six[3].value));
    assert_eq!(six[1].value, six[5].value);
}

/// Writes our SDF of one Liberty file into `folder` and compares it with OpenSTA.
fn opensta(
    folder: &Path,
    liberty_file: &Path,
    corner: &str,
    change: impl Fn(String) -> String,
) -> anyhow::Result<Vec<Agreement>> {
    let (instances, stated) = sdf::read_cases(root()).unwrap();
    let iopaths = sdf::iopaths_from(liberty_file, &instances, &stated).unwrap();
    let path = folder.join(format!("{corner}.sdf"));
    std::fs::write(&path, change(sdf::write(corner, &[], liberty_file, &iopaths))).unwrap();
    agreement::corner(root(), corner, liberty_file, &path, &instances, &stated)
}

#[test]
fn opensta_agrees_with_our_sdf_of_the_sample_library() {
    let folder = common::folder("sdf-opensta");
    let agreements = opensta(&folder, &sample(), SAMPLE, |text| text).unwrap();
    assert_eq!(agreements.len(), 18);
    let worst = agreement::gate(&agreements).unwrap();
    eprintln!("worst {:.4} ps, {}", worst.difference_ps(), worst.label());

    // Without the pad's own capacitance in the index a driving pad's delays would miss the bound.
    let iopaths = iopaths(&sample());
    let tables = read_tables(&sample(), &["sg13g2_IOPadTriOut16mA"]).unwrap();
    let rise = tables
        .iter()
        .find(|table| table.pin == "pad" && table.related_pin == "c2p" && table.kind == "cell_rise")
        .unwrap();
    let outside_only = rise.table.lookup(0.2, 5.0);
    let ours = delay(&iopaths, "triout16ma c2p -> pad", OutputEdge::Rise);
    let opensta =
        agreements.iter().find(|agreement| agreement.label() == format!("{SAMPLE} triout16ma c2p -> pad ^")).unwrap();
    assert!((ours - opensta.liberty).abs() * 1000.0 <= agreement::BOUND_PS);
    assert!((outside_only - opensta.liberty).abs() * 1000.0 > agreement::BOUND_PS, "{outside_only} ns");
}

#[test]
fn a_garbled_or_shifted_sdf_fails_the_agreement() {
    let folder = common::folder("sdf-garbled");
    let half = |text: String| text[..text.len() / 2].to_string();
    assert!(opensta(&folder, &sample(), SAMPLE, half).is_err());

    // 0.6 ps on one value fails and 0.4 ps passes.
    let first = |text: &str| {
        let start = text.find("(IOPATH pad p2c (").unwrap() + "(IOPATH pad p2c (".len();
        let end = start + text[start..].find(')').unwrap();
        (start, end, text[start..end].parse::<f64>().unwrap())
    };
    for (shift, passes) in [(0.6, false), (0.4, true), (-0.6, false), (-0.4, true)] {
        let shifted = |text: String| {
            let (start, end, value) = first(&text);
            format!("{}{:.6}{}", &text[..start], value + shift / 1000.0, &text[end..])
        };
        let result = opensta(&folder, &sample(), SAMPLE, shifted).and_then(|agreements| {
            agreement::gate(&agreements)?;
            Ok(())
        });
        assert_eq!(result.is_ok(), passes, "{shift} ps: {result:?}");
    }
}
