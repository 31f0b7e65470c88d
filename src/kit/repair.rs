use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::Kit;
use super::expression::{evaluate, number};
use super::models;

/// Written under build/netlists. signoff simulates this file too.
pub const REPAIRED_NETLIST: &str = "sg13g2_io_ngspice.spi";

/// Our own names end in this, because ngspice keeps the first definition of a name and
/// signoff loads the kit's cards before our netlist.
pub const SUFFIX: &str = "_ngspice";

/// The breakdown parameters, which move from the card to its reversed diode.
pub const DROPPED: [&str; 4] = ["bv", "ibv", "nbv", "tcv"];

// ngspice's own values, so that our knee lands where ngspice puts it.
const BOLTZMANN: f64 = 1.38064852e-23;
const CHARGE: f64 = 1.6021766208e-19;
const KELVIN: f64 = 273.15;
const RELTOL: f64 = 1e-3;

fn thermal_voltage(celsius: f64) -> f64 {
    BOLTZMANN / CHARGE * (celsius + KELVIN)
}

/// A kit diode card, `.model NAME D (...)`, with its parameters as written and in order.
#[derive(Clone, Debug)]
pub struct Card {
    pub name: String,
    pub file: PathBuf,
    pub parameters: Vec<(String, String)>,
}

impl Card {
    fn parse(statement: &str, file: &Path) -> Result<Option<Card>> {
        let spaced = statement.replace(['(', ')'], " ").replace('=', " = ");
        let words: Vec<&str> = spaced.split_whitespace().collect();
        let [_, name, kind, rest @ ..] = words.as_slice() else {
            bail!("{}: cannot read model card {statement:?}", file.display());
        };
        if !kind.eq_ignore_ascii_case("d") {
            return Ok(None);
        }
        if rest.len() % 3 != 0 {
            bail!("{}: cannot read the parameters of card {name}", file.display());
        }
        let mut parameters = Vec::new();
        for triple in rest.chunks(3) {
            if triple[1] != "=" {
                bail!("{}: cannot read the parameters of card {name}", file.display());
            }
            parameters.push((triple[0].to_lowercase(), triple[2].to_string()));
        }
        Ok(Some(Card { name: name.to_string(), file: file.to_path_buf(), parameters }))
    }

    pub fn value(&self, key: &str) -> Result<Option<f64>> {
        let mut found = None;
        for (name, text) in &self.parameters {
            if name == key {
                if found.is_some() {
                    bail!("{}: card {} gives {key} twice", self.file.display(), self.name);
                }
                let value = number(text).with_context(|| {
                    format!("{}: card {} has an unreadable {key} = {text}", self.file.display(), self.name)
                })?;
                found = Some(value);
            }
        }
        Ok(found)
    }

    fn or(&self, key: &str, default: f64) -> Result<f64> {
        Ok(self.value(key)?.unwrap_or(default))
    }
}

/// What ngspice's level 1 diode needs for its breakdown knee, with ngspice's defaults.
#[derive(Clone, Debug)]
pub struct Breakdown {
    pub card: String,
    pub is: f64,
    pub n: f64,
    pub eg: f64,
    pub xti: f64,
    pub tnom: f64,
    pub bv: f64,
    pub ibv: f64,
    pub nbv: f64,
    pub tcv: f64,
}

impl Breakdown {
    /// None for a card without bv, which has no breakdown branch.
    pub fn of(card: &Card) -> Result<Option<Breakdown>> {
        // Every parameter is read, so that a garbled card fails even where the knee does not need it.
        for (key, _) in &card.parameters {
            card.value(key)?;
        }
        if card.or("tlev", 0.0)? != 0.0 {
            bail!("{}: card {} sets tlev, whose temperature laws we do not follow", card.file.display(), card.name);
        }
        let Some(bv) = card.value("bv")? else { return Ok(None) };
        let n = card.or("n", 1.0)?;
        Ok(Some(Breakdown {
            card: card.name.clone(),
            is: card.or("is", 1e-14)?,
            n,
            eg: card.or("eg", 1.11)?,
            xti: card.or("xti", 3.0)?,
            tnom: card.or("tnom", 27.0)?,
            bv,
            ibv: card.or("ibv", 1e-3)?,
            nbv: card.or("nbv", n)?,
            tcv: card.or("tcv", 0.0)?,
        }))
    }

    /// By ngspice's tlev = 0 law.
    fn bv_at(&self, celsius: f64) -> f64 {
        (self.bv - self.tcv * (celsius - self.tnom)).abs()
    }

    /// ngspice's knee in volts of diode bias (negative is reverse), and the bias below
    /// which ngspice leaves its forward branch (-3 n Vt), for an element of this area.
    pub fn knee(&self, area: f64, celsius: f64) -> (f64, f64) {
        let vt = thermal_voltage(celsius);
        let ratio = (celsius + KELVIN) / (self.tnom + KELVIN);
        let saturation =
            self.is * area * ((ratio - 1.0) * self.eg / (self.n * vt) + self.xti / self.n * ratio.ln()).exp();
        let bv = self.bv_at(celsius);

        // ngspice 45 takes ibv as it is, not scaled by the element's area.
        let current = self.ibv;
        let mut xbv = bv;
        if current >= saturation * bv / vt {
            xbv = bv - self.nbv * vt * (1.0 + current / saturation).ln();
            for _ in 0..25 {
                xbv = bv - self.nbv * vt * (current / saturation + 1.0 - xbv / vt).ln();
                let at_knee = saturation * (((bv - xbv) / (self.nbv * vt)).exp() - 1.0 + xbv / vt);
                if (at_knee - current).abs() <= RELTOL * current {
                    break;
                }
            }
        }
        (-xbv, -3.0 * self.n * vt)
    }

    /// The soft-breakdown current at the knee, which the repaired element carries in
    /// its reversed diode and which the kit's card adds as a step at -3 n Vt.
    pub fn step(&self, celsius: f64) -> f64 {
        self.ibv * (-self.bv_at(celsius) / (self.nbv * thermal_voltage(celsius))).exp()
    }

    /// The reversed diode's card. With n = nbv, xti = 0 and eg = bv + tcv Tnom its
    /// saturation current follows ibv exp(-bv(T) / (nbv Vt)) at every temperature.
    fn reversed_card(&self, name: &str) -> String {
        let vt = thermal_voltage(self.tnom);
        let is = self.ibv * (-self.bv / (self.nbv * vt)).exp();
        let eg = ((self.bv + self.tcv * (self.tnom + KELVIN)) * 1e9).round() / 1e9;
        format!(".model {name} D (tnom={} is={is:e} n={} eg={eg} xti=0)", self.tnom, self.nbv)
    }
}

#[derive(Clone, Debug)]
struct Element {
    name: String,
    anode: String,
    cathode: String,
    card: String,
    area: Option<String>,
}

/// A kit subcircuit that the io netlist uses as a device, such as dantenna.
#[derive(Clone, Debug)]
struct Device {
    name: String,
    parameters: Vec<(String, String)>,
    elements: Vec<Element>,
    lines: Vec<String>,
}

impl Device {
    fn parse(lines: &[String], file: &Path) -> Result<Device> {
        let head: Vec<&str> = lines[0].split_whitespace().collect();
        let name = head.get(1).with_context(|| format!("{}: .subckt without a name", file.display()))?.to_string();
        let mut parameters = Vec::new();
        let mut elements = Vec::new();
        for statement in statements(&lines[1..lines.len() - 1]) {
            let words: Vec<&str> = statement.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let lower = first.to_lowercase();
            if lower == ".param" || lower == ".params" {
                parameters.extend(assignments(&words[1..], &name, file)?);
            } else if lower.starts_with('d') {
                let [element, anode, cathode, card, rest @ ..] = words.as_slice() else {
                    bail!("{}: cannot read element {statement:?} of {name}", file.display());
                };
                let mut area = None;
                for (key, value) in assignments(rest, &name, file)? {
                    match key.as_str() {
                        "area" => area = Some(value),
                        _ => bail!("{}: element {element} of {name} sets {key}, which we do not read", file.display()),
                    }
                }
                elements.push(Element {
                    name: element.to_string(),
                    anode: anode.to_string(),
                    cathode: cathode.to_string(),
                    card: card.to_string(),
                    area,
                });
            } else {
                bail!("{}: subcircuit {name} holds {statement:?}, which we do not read", file.display());
            }
        }
        Ok(Device { name, parameters, elements, lines: lines.to_vec() })
    }

    fn areas(&self, given: &[(String, String)]) -> Result<Vec<f64>> {
        let mut values = HashMap::new();
        for (key, text) in &self.parameters {
            let text = given.iter().find(|(name, _)| name == key).map(|(_, text)| text).unwrap_or(text);
            values.insert(key.clone(), evaluate(text, &values)?);
        }
        for (key, _) in given {
            if !values.contains_key(key) {
                bail!("an instance of {} sets {key}, which it does not have", self.name);
            }
        }
        self.elements
            .iter()
            .map(|element| match &element.area {
                Some(text) => evaluate(text, &values),
                None => Ok(1.0),
            })
            .collect()
    }
}

/// The = may stand apart from its key and value.
fn assignments(words: &[&str], owner: &str, file: &Path) -> Result<Vec<(String, String)>> {
    let joined = words.join(" ").replace('=', " = ");
    let words: Vec<&str> = joined.split_whitespace().collect();
    if !words.len().is_multiple_of(3) || words.chunks(3).any(|triple| triple[1] != "=") {
        bail!("{}: cannot read the parameters {:?} of {owner}", file.display(), words.join(" "));
    }
    Ok(words.chunks(3).map(|triple| (triple[0].to_lowercase(), triple[2].to_string())).collect())
}

fn statements(lines: &[String]) -> Vec<String> {
    let mut list: Vec<String> = Vec::new();
    for line in lines {
        let trimmed = line.trim_start();
        if trimmed.starts_with('*') || trimmed.is_empty() {
            continue;
        }
        match (trimmed.strip_prefix('+'), list.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => list.push(line.clone()),
        }
    }
    list
}

#[derive(Default)]
struct Models {
    cards: BTreeMap<String, Card>,
    /// Subcircuits as written, read only where the io netlist uses them.
    devices: BTreeMap<String, (Vec<String>, PathBuf)>,
}

impl Models {
    fn read(files: &[(PathBuf, String)]) -> Result<Models> {
        let mut models = Models::default();
        for (file, text) in files {
            let lines: Vec<String> = text.lines().map(String::from).collect();
            let mut at = 0;
            while at < lines.len() {
                let first = lines[at].split_whitespace().next().unwrap_or("").to_lowercase();
                if first == ".subckt" {
                    let end = (at..lines.len())
                        .find(|&index| lines[index].trim_start().to_lowercase().starts_with(".ends"))
                        .with_context(|| format!("{}: a subcircuit has no .ends", file.display()))?;
                    let name = lines[at].split_whitespace().nth(1).unwrap_or("").to_lowercase();
                    models.devices.insert(name, (lines[at..=end].to_vec(), file.clone()));
                    at = end + 1;
                    continue;
                }
                if first == ".model" {
                    let mut end = at + 1;
                    while end < lines.len() && lines[end].trim_start().starts_with('+') {
                        end += 1;
                    }
                    let statement = statements(&lines[at..end]).join(" ");
                    if let Some(card) = Card::parse(&statement, file)? {
                        let key = card.name.to_lowercase();
                        if let Some(other) = models.cards.get(&key) {
                            bail!("card {} is defined in {} and {}", card.name, other.file.display(), file.display());
                        }
                        models.cards.insert(key, card);
                    }
                    at = end;
                    continue;
                }
                at += 1;
            }
        }
        Ok(models)
    }
}

/// One card's knee where it stands furthest above -3 n Vt, over the elements and corner
/// temperatures where the io netlist uses it.
#[derive(Clone, Debug)]
pub struct Knee {
    pub card: String,
    pub knee: f64,
    pub threshold: f64,
    pub temperature: f64,
    pub area: f64,
    pub repaired: bool,
}

pub struct Repair {
    pub text: String,
    /// Every card with a breakdown that the io netlist reaches, repaired or not, by name.
    pub knees: Vec<Knee>,
    pub cards_without_breakdown: Vec<String>,
    /// The kit subcircuits that now have a repaired twin.
    pub devices: Vec<String>,
    repaired: Vec<Breakdown>,
}

impl Repair {
    /// The current a repaired element no longer steps by at -3 n Vt, summed over its cards.
    pub fn step(&self, celsius: f64) -> f64 {
        self.repaired.iter().map(|card| card.step(celsius)).sum()
    }

    pub fn repaired_cards(&self) -> Vec<&str> {
        self.repaired.iter().map(|card| card.card.as_str()).collect()
    }
}

fn instances(netlist: &str) -> Vec<(String, Vec<(String, String)>)> {
    let lines: Vec<String> = netlist.lines().map(String::from).collect();
    let mut found = Vec::new();
    for statement in statements(&lines) {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if !first.to_lowercase().starts_with('x') {
            continue;
        }
        let split = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
        let Some(subckt) = words[..split].last() else { continue };
        let given = words[split..]
            .iter()
            .filter_map(|word| word.split_once('='))
            .map(|(key, value)| (key.to_lowercase(), value.to_string()))
            .collect();
        found.push((subckt.to_lowercase(), given));
    }
    found
}

pub fn repair_text(netlist: &str, source: &str, files: &[(PathBuf, String)], temperatures: &[f64]) -> Result<Repair> {
    let models = Models::read(files)?;

    // Devices the io netlist uses, with every parameter set it gives them
    let mut used: BTreeMap<String, Vec<Vec<(String, String)>>> = BTreeMap::new();
    for (subckt, given) in instances(netlist) {
        if models.devices.contains_key(&subckt) {
            let sets = used.entry(subckt).or_default();
            if !sets.contains(&given) {
                sets.push(given);
            }
        }
    }
    let mut devices = BTreeMap::new();
    for name in used.keys() {
        let (lines, file) = &models.devices[name];
        devices.insert(name.clone(), Device::parse(lines, file)?);
    }

    // Knees
    let mut knees: BTreeMap<String, Knee> = BTreeMap::new();
    let mut breakdowns: BTreeMap<String, Breakdown> = BTreeMap::new();
    let mut without = Vec::new();
    for (name, sets) in &used {
        let device = &devices[name];
        for given in sets {
            let areas = device.areas(given).with_context(|| format!("in device {}", device.name))?;
            for (element, area) in device.elements.iter().zip(areas) {
                let key = element.card.to_lowercase();
                let card = models.cards.get(&key).ok_or_else(|| {
                    anyhow!("{} uses card {}, which no diode section defines", device.name, element.card)
                })?;
                let Some(breakdown) = Breakdown::of(card)? else {
                    if !without.contains(&card.name) {
                        without.push(card.name.clone());
                    }
                    continue;
                };
                for &temperature in temperatures {
                    let (knee, threshold) = breakdown.knee(area, temperature);
                    let margin = knee - threshold;
                    let worse = knees.get(&key).is_none_or(|known| margin > known.knee - known.threshold);
                    if worse {
                        knees.insert(
                            key.clone(),
                            Knee {
                                card: card.name.clone(),
                                knee,
                                threshold,
                                temperature,
                                area,
                                repaired: margin > 0.0,
                            },
                        );
                    }
                }
                breakdowns.insert(key, breakdown);
            }
        }
    }
    let repaired: Vec<Breakdown> =
        knees.iter().filter(|(_, knee)| knee.repaired).map(|(key, _)| breakdowns[key].clone()).collect();
    let is_repaired = |card: &str| repaired.iter().any(|breakdown| breakdown.card.eq_ignore_ascii_case(card));

    // Devices that hold a repaired card get a twin of our own name
    let twins: Vec<&Device> =
        devices.values().filter(|device| device.elements.iter().any(|element| is_repaired(&element.card))).collect();
    let mut appended =
        vec![String::new(), "* Repaired antenna diode cards and devices, appended by wholepad".to_string()];
    for breakdown in &repaired {
        let card = &models.cards[&breakdown.card.to_lowercase()];
        let kept: Vec<String> = card
            .parameters
            .iter()
            .filter(|(key, _)| !DROPPED.contains(&key.as_str()))
            .map(|(key, value)| format!("{key}={value}"))
            .collect();
        appended.push(format!(".model {}{SUFFIX} D ({})", card.name, kept.join(" ")));
        appended.push(breakdown.reversed_card(&format!("{}{SUFFIX}_breakdown", card.name)));
    }
    for device in &twins {
        appended.push(String::new());
        appended.extend(twin(device, &is_repaired));
    }

    // The kit's netlist with its instances pointed at the twins
    let names: Vec<String> = twins.iter().map(|device| device.name.to_lowercase()).collect();
    let source_lines: Vec<&str> = netlist.lines().collect();
    let mut body = Vec::with_capacity(source_lines.len());
    for line in &source_lines {
        body.push(rename_instance(line, &names));
    }
    let repaired_names: Vec<String> = repaired.iter().map(|card| card.card.clone()).collect();
    let mut text = header(source, &repaired_names);
    for line in body.iter().chain(&appended) {
        text.push_str(line);
        text.push('\n');
    }

    let mut knees: Vec<Knee> = knees.into_values().collect();
    knees.sort_by(|a, b| a.card.cmp(&b.card));
    without.sort();
    Ok(Repair {
        text,
        knees,
        cards_without_breakdown: without,
        devices: twins.iter().map(|device| device.name.clone()).collect(),
        repaired,
    })
}

fn header(source: &str, repaired: &[String]) -> String {
    format!(
        "* sg13g2_io for ngspice, written by wholepad (cargo run --release -- build) from\n\
         * {source}. Do not edit.\n\
         * The antenna diode cards {} put ngspice 45's breakdown knee above -3 n Vt, where the\n\
         * current and the diffusion charge step and transients stall. Every instance of a\n\
         * device that holds them uses a twin of our own name, appended at the end, whose\n\
         * cards carry the soft breakdown in a reversed diode without the step.\n",
        repaired.join(" and ")
    )
}

/// The device's lines under its twin name, each repaired element pointed at our card
/// and followed by its reversed diode.
fn twin(device: &Device, is_repaired: &dyn Fn(&str) -> bool) -> Vec<String> {
    let own = format!("{}{SUFFIX}", device.name);
    let mut lines = Vec::new();
    for line in &device.lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|word| word.to_lowercase()).unwrap_or_default();
        if first == ".subckt" {
            lines.push(replace_word(line, 1, &own));
        } else if first == ".ends" {
            lines.push(if words.len() > 1 { replace_word(line, 1, &own) } else { line.clone() });
        } else if let Some(element) =
            device.elements.iter().find(|element| element.name == words.first().copied().unwrap_or(""))
            && is_repaired(&element.card)
        {
            lines.push(replace_word(line, 3, &format!("{}{SUFFIX}", element.card)));
            lines.push(format!(
                "{}_breakdown {} {} {}{SUFFIX}_breakdown",
                element.name, element.cathode, element.anode, element.card
            ));
        } else {
            lines.push(line.clone());
        }
    }
    lines
}

/// Keeps the line's spacing. `index` counts words from 0.
fn replace_word(line: &str, index: usize, word: &str) -> String {
    let mut out = String::new();
    let mut count = 0;
    let mut in_word = false;
    let mut skipping = false;
    for c in line.chars() {
        if c.is_whitespace() {
            in_word = false;
            skipping = false;
            out.push(c);
            continue;
        }
        if !in_word {
            in_word = true;
            if count == index {
                out.push_str(word);
                skipping = true;
            }
            count += 1;
        }
        if !skipping {
            out.push(c);
        }
    }
    out
}

fn rename_instance(line: &str, names: &[String]) -> String {
    let words: Vec<&str> = line.split_whitespace().collect();
    if !words.first().is_some_and(|word| word.to_lowercase().starts_with('x')) {
        return line.to_string();
    }
    let split = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
    if split < 2 {
        return line.to_string();
    }
    let at = split - 1;
    if names.contains(&words[at].to_lowercase()) {
        replace_word(line, at, &format!("{}{SUFFIX}", words[at]))
    } else {
        line.to_string()
    }
}

pub fn diode_files(kit: &Kit) -> Result<Vec<(PathBuf, String)>> {
    let library = kit.models.join("cornerDIO.lib");
    let mut files: Vec<(PathBuf, String)> = Vec::new();
    for corner in &kit.corners {
        for name in models::section_includes(&library, &corner.sections.dio)? {
            let path = kit.models.join(&name);
            if files.iter().any(|(known, _)| *known == path) {
                continue;
            }
            let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
            files.push((path, text));
        }
    }
    Ok(files)
}

pub fn repair(kit: &Kit) -> Result<Repair> {
    let netlist = std::fs::read_to_string(&kit.io_netlist)
        .with_context(|| format!("cannot read {}", kit.io_netlist.display()))?;
    let mut temperatures: Vec<f64> = kit.corners.iter().map(|corner| corner.temperature).collect();
    temperatures.sort_by(f64::total_cmp);
    temperatures.dedup();
    let source = kit.io_netlist.display().to_string();
    repair_text(&netlist, &source, &diode_files(kit)?, &temperatures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::KIT;

    fn kit() -> Kit {
        Kit::open(&crate::kit::tests::pdk_root(), KIT).unwrap()
    }

    fn temperatures(kit: &Kit) -> Vec<f64> {
        kit.corners.iter().map(|corner| corner.temperature).collect()
    }

    #[test]
    fn darea_and_dperim_are_repaired_and_no_other_card() {
        let repair = repair(&kit()).unwrap();
        let listed: Vec<(&str, bool)> = repair.knees.iter().map(|knee| (knee.card.as_str(), knee.repaired)).collect();
        assert_eq!(
            listed,
            [("darea", true), ("dcorner", false), ("dparea", false), ("dperim", true), ("dpperim", false)]
        );
        assert_eq!(repair.cards_without_breakdown, ["dpcorner"]);
        assert_eq!(repair.devices, ["dantenna"]);
        assert_eq!(repair.repaired_cards(), ["darea", "dperim"]);
    }

    #[test]
    fn knees_land_where_the_plan_computed_them() {
        // darea and dperim at unit area and 27 C, hand-worked: bv - nbv Vt ln(ibv / is).
        let vt = thermal_voltage(27.0);
        let darea = 11.64 - 48.9 * vt * (3.458e-7 / 2.315e-19_f64).ln();
        let dperim = 31.86 - 112.1 * vt * (6.115e-14 / 3.851e-21_f64).ln();
        let files = diode_files(&kit()).unwrap();
        let models = Models::read(&files).unwrap();
        for (card, expected) in [("darea", darea), ("dperim", dperim)] {
            let breakdown = Breakdown::of(&models.cards[card]).unwrap().unwrap();
            let (knee, threshold) = breakdown.knee(1.0, 27.0);
            assert!((knee + expected).abs() < 0.01, "{card}: {knee} V against {} V", -expected);
            assert!(knee > 0.0 && threshold < 0.0);
        }
    }

    #[test]
    fn a_corner_card_with_a_soft_knee_is_repaired() {
        let kit = kit();
        let mut files = diode_files(&kit).unwrap();
        let (_, text) = files.iter_mut().find(|(path, _)| path.ends_with("diodes.lib")).unwrap();
        let line = text.lines().find(|line| line.starts_with(".MODEL dcorner ")).unwrap().to_string();
        *text = text.replace(&line, &line.replace("ibv=3.458E-007", "ibv=3.458E-007 nbv=48.9"));
        let netlist = std::fs::read_to_string(&kit.io_netlist).unwrap();
        let repair = repair_text(&netlist, "a test copy", &files, &temperatures(&kit)).unwrap();
        assert_eq!(repair.repaired_cards(), ["darea", "dcorner", "dperim"]);
        assert!(repair.text.contains(".model dcorner_ngspice D (tnom=27 is=6.502E-021 n=1 rs=4.857E+005"));
        assert!(repair.text.contains("D3_breakdown 2 1 dcorner_ngspice_breakdown"));
    }

    #[test]
    fn unreadable_cards_fail() {
        let kit = kit();
        let netlist = std::fs::read_to_string(&kit.io_netlist).unwrap();
        let files = diode_files(&kit).unwrap();
        let original = files.iter().find(|(path, _)| path.ends_with("diodes.lib")).unwrap().1.clone();

        // A garbled value, a missing =, an unknown card, other temperature laws and a broken area
        for (from, to) in [
            ("nbv = 48.9", "nbv = 4x8.9"),
            ("nbv = 48.9", "nbv 48.9"),
            ("D2 1 2 dperim", "D2 1 2 dnothing"),
            ("tcv=0.001", "tcv=0.001 tlev=1"),
            ("DEV_A=(l*w)/1p", "DEV_A=(l*w/1p"),
        ] {
            assert!(original.contains(from), "{from}");
            let mut copy = files.clone();
            copy.iter_mut().find(|(path, _)| path.ends_with("diodes.lib")).unwrap().1 = original.replace(from, to);
            assert!(repair_text(&netlist, "a test copy", &copy, &[27.0]).is_err(), "{to}");
        }
    }

    #[test]
    fn the_repaired_netlist_is_the_kits_but_for_the_renamed_instances_and_the_appended_cards() {
        let kit = kit();
        let kit_text = std::fs::read_to_string(&kit.io_netlist).unwrap();
        let repair = repair(&kit).unwrap();
        let header_lines = repair.text.lines().take_while(|line| line.starts_with('*')).count();
        assert!(repair.text.lines().next().unwrap().contains("written by wholepad"));
        assert!(kit_text.lines().next().unwrap().starts_with('*'));
        let header_lines = header_lines - kit_text.lines().take_while(|line| line.starts_with('*')).count();

        // Line for line
        let ours: Vec<&str> = repair.text.lines().skip(header_lines).collect();
        let theirs: Vec<&str> = kit_text.lines().collect();
        let mut renamed = 0;
        for (mine, kits) in ours.iter().zip(&theirs) {
            if mine != kits {
                assert_eq!(*mine, kits.replace(" dantenna ", " dantenna_ngspice "), "{kits}");
                renamed += 1;
            }
        }
        assert_eq!(renamed, kit_text.lines().filter(|line| line.contains(" dantenna ")).count());
        assert_eq!(renamed, 7);

        // The appended cards carry every kit parameter but the four dropped
        let appended = &ours[theirs.len()..];
        let files = diode_files(&kit).unwrap();
        let models = Models::read(&files).unwrap();
        for name in ["darea", "dperim"] {
            let kit_card = &models.cards[name];
            let line = appended.iter().find(|line| line.starts_with(&format!(".model {name}_ngspice D "))).unwrap();
            let ours = Card::parse(line, Path::new("ours")).unwrap().unwrap();
            let expected: Vec<(String, String)> =
                kit_card.parameters.iter().filter(|(key, _)| !DROPPED.contains(&key.as_str())).cloned().collect();
            assert_eq!(ours.parameters, expected, "{name}");
            assert_eq!(kit_card.parameters.len(), expected.len() + if name == "darea" { 4 } else { 3 });
        }
        let twin: Vec<&&str> = appended.iter().skip_while(|line| !line.starts_with(".subckt")).collect();
        assert_eq!(twin.first().unwrap().trim(), ".subckt dantenna_ngspice 1 2");
        assert_eq!(twin.last().unwrap().trim(), ".ends dantenna_ngspice");
        for element in [
            "D1 1 2 darea_ngspice area=DEV_A",
            "D1_breakdown 2 1 darea_ngspice_breakdown",
            "D2 1 2 dperim_ngspice area=DEV_P",
            "D2_breakdown 2 1 dperim_ngspice_breakdown",
            "D3 1 2 dcorner area=DEV_C",
        ] {
            assert!(twin.iter().any(|line| line.trim() == element), "{element}");
        }
    }

    #[test]
    fn the_reversed_card_follows_the_kits_breakdown_at_every_temperature() {
        let files = diode_files(&kit()).unwrap();
        let models = Models::read(&files).unwrap();
        let darea = Breakdown::of(&models.cards["darea"]).unwrap().unwrap();
        let card = Card::parse(&darea.reversed_card("r"), Path::new("ours")).unwrap().unwrap();
        let reversed = |key: &str| card.value(key).unwrap().unwrap();
        for celsius in [-40.0, 25.0, 125.0] {
            // ngspice's tlev = 0 saturation current of the reversed diode
            let vt = thermal_voltage(celsius);
            let ratio = (celsius + KELVIN) / (reversed("tnom") + KELVIN);
            let current = reversed("is") * ((ratio - 1.0) * reversed("eg") / (reversed("n") * vt)).exp();
            assert!((current / darea.step(celsius) - 1.0).abs() < 1e-9, "{celsius} C");
        }
        // About 3.5e-11 A at 27 C, as the plan worked it by hand.
        assert!((darea.step(27.0) - 3.47e-11).abs() < 0.05e-11, "{}", darea.step(27.0));
    }
}
