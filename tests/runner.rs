use std::path::{Path, PathBuf};

use sha2::{Digest, Sha256};
use wholepad::spice::runner::{Deck, Outcome, Runner};

mod common;

fn runner(name: &str) -> Runner {
    common::runner(&common::kit(), common::folder(name), 1)
}

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/runner")
}

/// The RC deck of tests/cases/runner, with its include copied into `folder`.
fn rc_deck(folder: &Path, points: usize, resistor: &str) -> Deck {
    std::fs::create_dir_all(folder).unwrap();
    let include = std::fs::read_to_string(cases().join("rc_values.inc")).unwrap().replace("1k", resistor);
    std::fs::write(folder.join("rc_values.inc"), include).unwrap();
    let text = std::fs::read_to_string(cases().join("rc.sp")).unwrap().replace("POINTS", &points.to_string());
    let include_path = folder.join("rc_values.inc");
    Deck {
        name: "rc".to_string(),
        text: text.replace("rc_values.inc", &include_path.display().to_string()),
        expect: vec!["t_half".to_string()],
    }
}

fn cache_files(runner: &Runner) -> Vec<PathBuf> {
    match std::fs::read_dir(runner.build.join("cache")) {
        Ok(entries) => entries.map(|entry| entry.unwrap().path()).collect(),
        Err(_) => Vec::new(),
    }
}

fn cache_entries(runner: &Runner) -> usize {
    cache_files(runner).len()
}

// An RC step crosses half its swing at RC ln 2 after the step's middle.
fn half_time(outcome: &Outcome) -> f64 {
    outcome.figures["t_half"] - 1.05e-9
}

#[test]
fn a_deck_past_its_point_limit_fails_and_is_not_cached() {
    let runner = runner("limit");
    let inputs = runner.build.join("inputs");

    // Accepted points under a limit the deck cannot reach
    let points = runner.run(&rc_deck(&inputs, 1_000_000, "1k")).unwrap().points;
    assert!(points > 100, "{points}");
    assert_eq!(cache_entries(&runner), 1);

    let error = runner.run(&rc_deck(&inputs, points - 1, "1k")).unwrap_err();
    let message = format!("{error:#}");
    assert!(message.contains(&format!("limit of {} accepted points", points - 1)), "{message}");
    assert!(message.contains("deck.sp"), "the message names the deck: {message}");
    assert_eq!(cache_entries(&runner), 1);

    let at_limit = runner.run(&rc_deck(&inputs, points, "1k")).unwrap();
    assert!(!at_limit.cached);
    assert_eq!(at_limit.points, points);
    assert_eq!(cache_entries(&runner), 2);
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
    assert!((half_time(&first) - 1e3 * 1e-12 * 2f64.ln()).abs() < 0.03e-9, "{}", half_time(&first));
    assert!((half_time(&changed) - 2e3 * 1e-12 * 2f64.ln()).abs() < 0.03e-9, "{}", half_time(&changed));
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

#[test]
fn the_error_holds_ngspice_own_error_line() {
    let runner = runner("subckt");
    let deck = Deck {
        name: "subckt_without_ends".to_string(),
        text: std::fs::read_to_string(cases().join("subckt_without_ends.sp")).unwrap(),
        expect: vec!["t_half".to_string()],
    };
    let message = format!("{:#}", runner.run(&deck).unwrap_err());
    assert!(message.contains("Mismatch of .subckt ... .ends"), "{message}");
    let path = runner.folder(&deck).join("deck.sp");
    assert!(message.contains(&path.display().to_string()), "{message}");
    assert_eq!(cache_entries(&runner), 0);
}

#[test]
fn a_fresh_run_keeps_ngspice_notes_and_skips_the_cache() {
    let runner = runner("fresh");
    let mut deck = rc_deck(&runner.build.join("inputs"), 5000, "1k");

    // noopiter sends the operating point straight to gmin stepping, which ngspice notes.
    deck.text = deck.text.replace(".tran", ".options noopiter\n.tran");
    let fresh = runner.run_fresh(&deck).unwrap();
    let notes = fresh.notes.as_ref().unwrap();
    assert!(notes.iter().any(|line| line == "Note: Starting dynamic gmin stepping"), "{notes:?}");
    assert!(!fresh.cached);
    assert_eq!(cache_entries(&runner), 0);

    let stored = runner.run(&deck).unwrap();
    assert!(stored.notes.is_some());
    let cached = runner.run(&deck).unwrap();
    assert!(cached.cached);
    assert_eq!(cached.notes, None);
    assert_eq!(cached.figures, fresh.figures);

    let again = runner.run_all_fresh(std::slice::from_ref(&deck), "fresh");
    assert!(again[0].as_ref().unwrap().notes.is_some());
    assert_eq!(cache_entries(&runner), 1);
}

/// Runs the RC deck, spoils its one cache entry with `spoil` and runs it again.
/// Returns the runner, the entry, the first outcome and the second.
fn spoiled(name: &str, spoil: impl Fn(&[u8]) -> Vec<u8>) -> (Runner, PathBuf, Outcome, Outcome) {
    let runner = runner(name);
    let deck = rc_deck(&runner.build.join("inputs"), 5000, "1k");
    let first = runner.run(&deck).unwrap();
    let entries = cache_files(&runner);
    assert_eq!(entries.len(), 1);
    let entry = entries[0].clone();
    std::fs::write(&entry, spoil(&std::fs::read(&entry).unwrap())).unwrap();

    let again = runner.run(&deck).unwrap();
    (runner, entry, first, again)
}

/// Checks that a spoiled entry was reported by its path and `reason`, run again and rewritten.
fn run_again_and_rewritten(runner: &Runner, entry: &Path, first: &Outcome, again: &Outcome, reason: &str) {
    assert!(!again.cached, "the spoiled entry was used: {:?}", again.figures);
    assert_eq!(again.figures, first.figures);
    assert_eq!(cache_files(runner), [entry.to_path_buf()]);
    let reports = runner.bad_entries();
    assert_eq!(reports.len(), 1, "{reports:?}");
    assert!(reports[0].contains(&entry.display().to_string()), "{reports:?}");
    assert!(reports[0].contains(reason), "{reports:?}");

    let deck = rc_deck(&runner.build.join("inputs"), 5000, "1k");
    let third = runner.run(&deck).unwrap();
    assert!(third.cached);
    assert_eq!(third.figures, first.figures);
    assert_eq!(runner.bad_entries().len(), 1);
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8(bytes.to_vec()).unwrap()
}

#[test]
fn a_cache_entry_cut_in_a_number_is_run_again() {
    // Cut the figure before its exponent, which leaves a readable number a billion times too large.
    let (runner, entry, first, again) = spoiled("cut", |bytes| {
        let text = text(bytes);
        let value = text.find("t_half = ").unwrap() + "t_half = ".len();
        let exponent = value + text[value..].find('e').unwrap();
        bytes[..exponent].to_vec()
    });
    run_again_and_rewritten(&runner, &entry, &first, &again, "sha256");
}

#[test]
fn an_edited_cache_entry_is_run_again() {
    let (runner, entry, first, again) = spoiled("edited", |bytes| {
        let text = text(bytes);
        let line = text.lines().find(|line| line.starts_with("t_half = ")).unwrap();
        text.replace(line, "t_half = 2.5e-9").into_bytes()
    });
    run_again_and_rewritten(&runner, &entry, &first, &again, "sha256");
}

#[test]
fn a_binary_cache_entry_is_run_again() {
    let (runner, entry, first, again) = spoiled("binary", |_| vec![0xff, 0xfe, 0x00, 0x9c, b'#', 0x80, b'\n']);
    run_again_and_rewritten(&runner, &entry, &first, &again, "UTF-8");
}

/// The entry without its lines that begin with `prefix`, under a correct checksum.
fn without(bytes: &[u8], prefix: &str) -> Vec<u8> {
    let text = text(bytes);
    let body: String = text
        .lines()
        .filter(|line| !line.starts_with("# sha256 ") && !line.starts_with(prefix))
        .map(|line| format!("{line}\n"))
        .collect();
    let sum: String = Sha256::digest(body.as_bytes()).iter().map(|byte| format!("{byte:02x}")).collect();
    format!("# sha256 {sum}\n{body}").into_bytes()
}

#[test]
fn a_cache_entry_without_its_points_is_run_again() {
    let (runner, entry, first, again) = spoiled("fields", |bytes| without(bytes, "# points "));
    run_again_and_rewritten(&runner, &entry, &first, &again, "no points");
}

#[test]
fn a_cache_entry_without_its_key_is_run_again() {
    let (runner, entry, first, again) = spoiled("keyless", |bytes| without(bytes, "# key "));
    run_again_and_rewritten(&runner, &entry, &first, &again, "no key");
}

#[test]
fn another_decks_entry_in_a_cache_file_is_run_again() {
    let runner = runner("swapped");
    let inputs = runner.build.join("inputs");
    let first_deck = rc_deck(&inputs.join("first"), 5000, "1k");
    let second_deck = rc_deck(&inputs.join("second"), 5000, "2k");

    let first = runner.run(&first_deck).unwrap();
    let first_entry = cache_files(&runner)[0].clone();
    let second = runner.run(&second_deck).unwrap();
    let second_entry = cache_files(&runner).into_iter().find(|entry| *entry != first_entry).unwrap();
    assert_ne!(first.figures, second.figures);

    // The first deck's entry, valid and with its checksum, in the second deck's file
    std::fs::copy(&first_entry, &second_entry).unwrap();
    let again = runner.run(&second_deck).unwrap();
    assert!(!again.cached, "the first deck's entry was used: {:?}", again.figures);
    assert_eq!(again.figures, second.figures);
    let reports = runner.bad_entries();
    assert_eq!(reports.len(), 1, "{reports:?}");
    assert!(reports[0].contains(&second_entry.display().to_string()), "{reports:?}");
    assert!(reports[0].contains("key"), "{reports:?}");

    // Both entries hold their own deck's figures again
    let third = runner.run(&second_deck).unwrap();
    assert!(third.cached);
    assert_eq!(third.figures, second.figures);
    let untouched = runner.run(&first_deck).unwrap();
    assert!(untouched.cached);
    assert_eq!(untouched.figures, first.figures);
    assert_eq!(runner.bad_entries().len(), 1);
}

#[test]
fn a_cache_that_cannot_be_written_fails_naming_its_path() {
    let runner = runner("unwritable");
    let deck = rc_deck(&runner.build.join("inputs"), 5000, "1k");

    // Tests run as root, whom no mode bit stops, so a regular file takes the cache folder's place.
    let cache = runner.build.join("cache");
    std::fs::write(&cache, "not a folder\n").unwrap();
    let message = format!("{:#}", runner.run(&deck).unwrap_err());
    assert!(message.contains(&cache.display().to_string()), "{message}");

    // A folder where the entry is first written, beside its own name
    std::fs::remove_file(&cache).unwrap();
    let key = runner.env.key(&deck.text, &runner.folder(&deck)).unwrap();
    let partial = cache.join(format!("{key}.part"));
    std::fs::create_dir_all(&partial).unwrap();
    let message = format!("{:#}", runner.run(&deck).unwrap_err());
    assert!(message.contains(&partial.display().to_string()), "{message}");
    assert_eq!(cache_files(&runner), [partial]);
}
