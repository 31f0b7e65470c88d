use std::path::Path;

use wholepad::spice::runner::{Deck, Runner};

mod common;

fn runner(name: &str) -> Runner {
    common::runner(&common::kit(), common::folder(name), 1)
}

/// The RC deck of tests/cases/runner, with its include copied into `folder`.
fn rc_deck(folder: &Path, points: usize, resistor: &str) -> Deck {
    let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/runner");
    std::fs::create_dir_all(folder).unwrap();
    let include = std::fs::read_to_string(cases.join("rc_values.inc")).unwrap().replace("1k", resistor);
    std::fs::write(folder.join("rc_values.inc"), include).unwrap();
    let text = std::fs::read_to_string(cases.join("rc.sp")).unwrap().replace("POINTS", &points.to_string());
    let include_path = folder.join("rc_values.inc");
    Deck {
        name: "rc".to_string(),
        text: text.replace("rc_values.inc", &include_path.display().to_string()),
        expect: vec!["t_half".to_string()],
    }
}

fn cache_entries(runner: &Runner) -> usize {
    std::fs::read_dir(runner.build.join("cache")).map(|entries| entries.count()).unwrap_or(0)
}

#[test]
fn a_deck_past_its_point_limit_fails_and_is_not_cached() {
    let runner = runner("limit");
    let deck = rc_deck(&runner.build.join("inputs"), 20, "1k");
    let error = runner.run(&deck).unwrap_err();
    assert!(format!("{error:#}").contains("limit of 20 accepted points"), "{error:#}");
    assert!(format!("{error:#}").contains("deck.sp"), "the message names the deck: {error:#}");
    assert_eq!(cache_entries(&runner), 0);

    let deck = rc_deck(&runner.build.join("inputs"), 5000, "1k");
    let outcome = runner.run(&deck).unwrap();
    assert!(!outcome.cached);
    assert_eq!(cache_entries(&runner), 1);
}

#[test]
fn a_changed_include_misses_the_cache() {
    let runner = runner("include");
    let inputs = runner.build.join("inputs");

    let first = runner.run(&rc_deck(&inputs, 5000, "1k")).unwrap();
    let again = runner.run(&rc_deck(&inputs, 5000, "1k")).unwrap();
    assert!(!first.cached);
    assert!(again.cached);
    assert_eq!(first.figures, again.figures);

    let changed = runner.run(&rc_deck(&inputs, 5000, "2k")).unwrap();
    assert!(!changed.cached);
    // An RC step crosses half its swing at RC ln 2 after the step's middle.
    let half = |outcome: &wholepad::spice::runner::Outcome| outcome.figures["t_half"] - 1.05e-9;
    assert!((half(&first) - 1e3 * 1e-12 * 2f64.ln()).abs() < 0.03e-9, "{}", half(&first));
    assert!((half(&changed) - 2e3 * 1e-12 * 2f64.ln()).abs() < 0.03e-9, "{}", half(&changed));
}

#[test]
fn a_deck_without_a_stated_limit_fails() {
    let runner = runner("unstated");
    let mut deck = rc_deck(&runner.build.join("inputs"), 5000, "1k");
    deck.text = deck.text.replace("* point_limit = 5000\n", "");
    assert!(runner.run(&deck).is_err());
    assert_eq!(cache_entries(&runner), 0);
}

#[test]
fn a_missing_measure_fails() {
    let runner = runner("missing");
    let mut deck = rc_deck(&runner.build.join("inputs"), 5000, "1k");
    deck.expect.push("t_never".to_string());
    let error = runner.run(&deck).unwrap_err();
    assert!(format!("{error:#}").contains("t_never"), "{error:#}");
    assert_eq!(cache_entries(&runner), 0);
}
