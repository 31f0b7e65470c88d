use std::path::Path;

/// The layers from the bottom up. A module may use its own layer and those below it.
const LAYERS: [&str; 5] = ["kit", "spice", "char", "views", "check"];

/// Modules below every layer, which use none of them.
const BASE: [&str; 4] = ["table", "limits", "lock", "pending"];

/// Each use of a layer that `text` makes, as the layer's name and the line. A group such
/// as `crate::{kit, spice::deck}` counts once for each module it names.
fn uses(text: &str) -> Vec<(&'static str, String)> {
    let mut found = Vec::new();
    for line in text.lines() {
        let mut named: Vec<&str> = Vec::new();
        for (at, _) in line.match_indices("crate::") {
            let rest = &line[at + "crate::".len()..];
            match rest.strip_prefix('{') {
                Some(group) => named.extend(group.split(',').map(|item| item.trim().split("::").next().unwrap_or(""))),
                None => named.push(rest.split("::").next().unwrap_or("")),
            }
        }
        for name in named {
            let name = name.trim_end_matches(|c: char| !c.is_alphanumeric() && c != '_');
            if let Some(layer) = LAYERS.iter().find(|layer| **layer == name) {
                found.push((*layer, line.trim().to_string()));
            }
        }
    }
    found
}

/// Every line of `text` that uses a layer above `level`, which is an index of LAYERS or
/// None for the base modules.
fn upward(text: &str, level: Option<usize>) -> Vec<String> {
    uses(text)
        .into_iter()
        .filter(|(layer, _)| match level {
            Some(level) => LAYERS.iter().position(|name| name == layer).unwrap() > level,
            None => true,
        })
        .map(|(_, line)| line)
        .collect()
}

fn sources(folder: &Path) -> Vec<std::path::PathBuf> {
    let mut files: Vec<_> = std::fs::read_dir(folder)
        .unwrap_or_else(|error| panic!("cannot list {}: {error}", folder.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "rs"))
        .collect();
    files.sort();
    files
}

#[test]
fn layers_use_only_those_below_them() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let mut misses = Vec::new();
    let mut read = 0;
    for (level, layer) in LAYERS.iter().enumerate() {
        for file in sources(&src.join(layer)) {
            let text = std::fs::read_to_string(&file).unwrap();
            read += 1;
            misses.extend(upward(&text, Some(level)).into_iter().map(|line| format!("{}: {line}", file.display())));
        }
    }
    for name in BASE {
        let file = src.join(format!("{name}.rs"));
        let text = std::fs::read_to_string(&file).unwrap_or_else(|error| panic!("{}: {error}", file.display()));
        read += 1;
        misses.extend(upward(&text, None).into_iter().map(|line| format!("{}: {line}", file.display())));
    }
    assert!(read > 30, "only {read} source files were read");
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn an_upward_use_is_found() {
    let char_level = Some(2);
    assert_eq!(upward("use crate::views::liberty::Direction;\n", char_level).len(), 1);
    assert_eq!(upward("use crate::{check::pins, kit};\n", char_level).len(), 1);
    assert_eq!(upward("use crate::{kit, views};\n", char_level).len(), 1);
    assert_eq!(upward("    let pins = crate::check::pins::read(path)?;\n", char_level).len(), 1);
    assert!(upward("use crate::kit::Corner;\nuse crate::spice::runner::Deck;\n", char_level).is_empty());
    assert_eq!(upward("use crate::kit::Corner;\n", None).len(), 1);
    assert!(upward("use super::decks::Edge;\n", Some(0)).is_empty());
}

/// The modules of the same folder that `text` uses through `super::`.
fn neighbours(text: &str) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for (at, _) in text.match_indices("super::") {
        let rest = &text[at + "super::".len()..];
        let name: String = rest.chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect();
        if !name.is_empty() && name != "super" && !found.contains(&name) {
            found.push(name);
        }
    }
    found
}

/// A chain of modules that leads back to its start, if the graph has one.
fn cycle(graph: &[(String, Vec<String>)]) -> Option<Vec<String>> {
    fn visit(graph: &[(String, Vec<String>)], path: &mut Vec<String>) -> Option<Vec<String>> {
        let last = path.last().unwrap().clone();
        let next = graph.iter().find(|(name, _)| *name == last).map(|(_, uses)| uses.clone()).unwrap_or_default();
        for name in next {
            if name == path[0] {
                let mut found = path.clone();
                found.push(name);
                return Some(found);
            }
            if !path.contains(&name) {
                path.push(name);
                if let Some(found) = visit(graph, path) {
                    return Some(found);
                }
                path.pop();
            }
        }
        None
    }
    graph.iter().find_map(|(name, _)| visit(graph, &mut vec![name.clone()]))
}

#[test]
fn no_modules_of_a_layer_use_each_other_in_a_ring() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    for layer in LAYERS {
        let graph: Vec<(String, Vec<String>)> = sources(&src.join(layer))
            .into_iter()
            .filter(|file| file.file_stem().unwrap() != "mod")
            .map(|file| {
                let text = std::fs::read_to_string(&file).unwrap();
                let code = text.split("#[cfg(test)]").next().unwrap();
                (file.file_stem().unwrap().to_string_lossy().to_string(), neighbours(code))
            })
            .collect();
        assert!(graph.len() > 2, "{layer} has {} modules", graph.len());
        if let Some(ring) = cycle(&graph) {
            panic!("{layer}: {}", ring.join(" -> "));
        }
    }
}

#[test]
fn a_ring_is_found_in_either_order() {
    let graph = |edges: &[(&str, &[&str])]| -> Vec<(String, Vec<String>)> {
        edges
            .iter()
            .map(|(name, uses)| (name.to_string(), uses.iter().map(|use_| use_.to_string()).collect()))
            .collect()
    };
    assert!(cycle(&graph(&[("cells", &[]), ("decks", &["cells"]), ("grid", &["cells", "decks"])])).is_none());
    assert!(cycle(&graph(&[("cells", &["decks"]), ("decks", &["cells"])])).is_some());
    assert!(cycle(&graph(&[("decks", &["cells"]), ("cells", &["decks"])])).is_some());
    assert!(cycle(&graph(&[("a", &["b"]), ("b", &["c"]), ("c", &["a"])])).is_some());
    assert_eq!(neighbours("use super::cells::{Edge};\nuse super::super::kit;\nuse super::*;\n"), ["cells", "kit"]);
}
