use std::path::{Path, PathBuf};

use toml::Value;
use wholepad::char::decks::Recipe;
use wholepad::char::{cells, recipe};
use wholepad::kit::{Kit, Process};

fn configuration() -> Value {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/wholepad.toml");
    Value::Table(toml::from_str(&std::fs::read_to_string(path).unwrap()).unwrap())
}

#[test]
fn corners_are_the_kits() {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder of the kits"));
    let kit = Kit::open(&root, wholepad::kit::KIT).unwrap();
    let configuration = configuration();
    let corners = configuration["corner"].as_array().unwrap();
    assert_eq!(corners.len(), kit.corners.len());

    for corner in &kit.corners {
        let entry = corners
            .iter()
            .find(|entry| entry["name"].as_str() == Some(corner.name.as_str()))
            .unwrap_or_else(|| panic!("{} is not in signoff/wholepad.toml", corner.name));
        let number = |value: &Value| value.as_float().or(value.as_integer().map(|value| value as f64)).unwrap();
        assert_eq!(entry["process"].as_str(), Some(corner.process.signoff()), "{}", corner.name);
        assert_eq!(number(&entry["vdd"]), corner.vdd, "{}", corner.name);
        assert_eq!(number(&entry["temp"]), corner.temperature, "{}", corner.name);
        assert_eq!(number(&entry["params"]["vddio"]), corner.iovdd, "{}", corner.name);
        let res = match corner.process {
            Process::Typ => None,
            Process::Slow => Some("wcs"),
            Process::Fast => Some("bcs"),
        };
        assert_eq!(entry.get("res").and_then(Value::as_str), res, "{}", corner.name);

        let built = recipe::corners().contains(&corner.name.as_str());
        let lib = entry.get("lib").and_then(Value::as_array);
        match (built, lib) {
            (true, Some(lib)) => {
                let expected = format!("build/lib/wholepad_sg13g2_io_{}.lib", corner.name);
                assert_eq!(lib.iter().map(|path| path.as_str().unwrap()).collect::<Vec<_>>(), [expected]);
            }
            (false, None) => {}
            (true, None) => panic!("{} is built but gives signoff no lib", corner.name),
            (false, Some(_)) => panic!("{} is not built but gives signoff a lib", corner.name),
        }
    }
}

#[test]
fn signoff_sets_no_spice_options() {
    // signoff's arcs decks set their own options and time step, and autostop from our
    // recipe would end them at their first point.
    assert!(configuration().get("spice").is_none());
}

#[test]
fn the_library_lists_all_six_cells() {
    let configuration = configuration();
    let listed: Vec<&str> =
        configuration["library"]["cells"].as_array().unwrap().iter().map(|cell| cell.as_str().unwrap()).collect();
    assert_eq!(listed, cells::LIBRARY);
}

#[test]
fn every_fault_patch_says_what_it_is() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    for fault in configuration()["fault"].as_array().unwrap() {
        let Some(patch) = fault.get("patch").and_then(Value::as_str) else { continue };
        let text = std::fs::read_to_string(root.join(patch)).unwrap();
        assert!(text.starts_with("Deliberate test bug"), "{patch}");
    }
}

#[test]
fn the_recipes_are_the_ones_the_study_chose() {
    let report = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("reports/deck-recipe.md")).unwrap();
    let outcome = report.split("## Outcome").nth(1).expect("the report has an outcome");
    let mut chosen = Vec::new();
    for row in outcome.lines().filter(|line| line.starts_with("| ") && !line.starts_with("| corner ")) {
        let cells: Vec<&str> = row.split('|').map(str::trim).collect();
        let (corner, label) = (cells[1], cells[2]);
        if label == "none" {
            continue;
        }
        let candidate = recipe::CANDIDATES
            .iter()
            .find(|candidate| recipe::label(candidate) == label)
            .unwrap_or_else(|| panic!("{label} is not a candidate"));
        chosen.push((corner.to_string(), *candidate));
    }
    let adopted: Vec<(String, Recipe)> =
        recipe::ADOPTED.iter().map(|(corner, recipe)| (corner.to_string(), *recipe)).collect();
    assert_eq!(adopted, chosen);
}
