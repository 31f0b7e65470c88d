use std::collections::HashMap;

use anyhow::{Result, anyhow, bail};

struct Subckt<'a> {
    name: String,
    ports: Vec<String>,
    /// The names its X instances refer to, in order, kit devices included.
    uses: Vec<String>,
    /// From the `.subckt` line to its `.ends`, as written.
    lines: Vec<&'a str>,
}

/// Top-level model cards come first, then the subcircuits `cell` uses, each once, leaves
/// first and the cell last. Every block is copied verbatim.
pub fn extract(netlist: &str, cell: &str) -> Result<String> {
    let (subckts, cards) = read(netlist)?;
    let index = by_name(&subckts)?;
    let top = *index.get(&cell.to_lowercase()).ok_or_else(|| anyhow!("subckt {cell} is not in the netlist"))?;

    // Depth-first walk
    // Names the netlist does not define are kit devices such as sg13_hv_nmos or dantenna, left to the model libraries.
    let mut order = Vec::new();
    let mut state = vec![Visit::New; subckts.len()];
    let mut stack = vec![(top, 0usize)];
    state[top] = Visit::Open;
    while let Some((at, next)) = stack.pop() {
        let child = subckts[at].uses[next..]
            .iter()
            .enumerate()
            .find_map(|(offset, name)| index.get(&name.to_lowercase()).map(|&child| (next + offset, child)));
        match child {
            Some((position, child)) => {
                stack.push((at, position + 1));
                match state[child] {
                    Visit::New => {
                        state[child] = Visit::Open;
                        stack.push((child, 0));
                    }
                    Visit::Open => {
                        bail!("subckt {} instantiates itself through {}", subckts[child].name, subckts[at].name)
                    }
                    Visit::Done => {}
                }
            }
            None => {
                state[at] = Visit::Done;
                order.push(at);
            }
        }
    }

    let mut blocks: Vec<String> = Vec::new();
    if !cards.is_empty() {
        blocks.push(cards.join("\n") + "\n");
    }
    blocks.extend(order.iter().map(|&at| subckts[at].lines.join("\n") + "\n"));
    Ok(blocks.join("\n"))
}

#[derive(Clone, Copy, PartialEq)]
enum Visit {
    New,
    Open,
    Done,
}

pub fn ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    let (subckts, _) = read(netlist)?;
    let index = by_name(&subckts)?;
    let at = *index.get(&cell.to_lowercase()).ok_or_else(|| anyhow!("subckt {cell} is not in the netlist"))?;
    Ok(subckts[at].ports.clone())
}

fn by_name<'s>(subckts: &[Subckt<'s>]) -> Result<HashMap<String, usize>> {
    let mut index = HashMap::new();
    for (at, subckt) in subckts.iter().enumerate() {
        if index.insert(subckt.name.to_lowercase(), at).is_some() {
            bail!("subckt {} is defined twice", subckt.name);
        }
    }
    Ok(index)
}

/// Returns the subcircuits and the raw lines of the model cards outside them.
fn read(netlist: &str) -> Result<(Vec<Subckt<'_>>, Vec<&str>)> {
    let raw: Vec<&str> = netlist.lines().collect();

    // Logical lines
    // Each statement keeps the range of raw lines it spans, so that blocks are copied verbatim.
    let mut statements: Vec<(usize, usize, String)> = Vec::new();
    for (number, line) in raw.iter().enumerate() {
        match (line.trim_start().strip_prefix('+'), statements.last_mut()) {
            (Some(rest), Some((_, end, text))) => {
                *end = number;
                text.push(' ');
                text.push_str(rest);
            }
            _ => statements.push((number, number, line.to_string())),
        }
    }

    let mut subckts = Vec::new();
    let mut cards = Vec::new();
    let mut open: Option<(usize, Subckt)> = None;
    for (start, end, text) in statements {
        let words: Vec<&str> = text.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let keyword = first.to_lowercase();

        if keyword == ".subckt" {
            if let Some((_, outer)) = &open {
                bail!("line {}: subckt definitions nest inside {}, which we do not read", start + 1, outer.name);
            }
            let name = words.get(1).ok_or_else(|| anyhow!("line {}: .subckt without a name", start + 1))?;
            let ports = words[2..].iter().take_while(|word| !is_parameter(word)).map(|word| word.to_string()).collect();
            open = Some((start, Subckt { name: name.to_string(), ports, uses: Vec::new(), lines: Vec::new() }));
        } else if keyword == ".ends" {
            let Some((first_line, mut subckt)) = open.take() else {
                bail!("line {}: .ends outside a subckt", start + 1);
            };
            if let Some(name) = words.get(1)
                && !name.eq_ignore_ascii_case(&subckt.name)
            {
                bail!("line {}: .ends {name} closes subckt {}", start + 1, subckt.name);
            }
            subckt.lines = raw[first_line..=end].to_vec();
            subckts.push(subckt);
        } else if keyword == ".model" && open.is_none() {
            cards.extend_from_slice(&raw[start..=end]);
        } else if let Some((_, subckt)) = &mut open
            && keyword.starts_with('x')
        {
            // The last word before the first name=value parameter names the subckt.
            let model = words[1..]
                .iter()
                .take_while(|word| !is_parameter(word))
                .last()
                .ok_or_else(|| anyhow!("line {}: instance {first} names no subckt", start + 1))?;
            subckt.uses.push(model.to_string());
        }
    }

    if let Some((_, subckt)) = open {
        bail!("subckt {} has no .ends", subckt.name);
    }
    Ok((subckts, cards))
}

fn is_parameter(word: &str) -> bool {
    word.contains('=') || word.eq_ignore_ascii_case("params:")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_netlist() -> String {
        let path = super::super::tests::pdk_root().join(crate::kit::KIT).join("libs.ref/sg13g2_io/spice/sg13g2_io.spi");
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
    }

    #[test]
    fn out4ma_brings_exactly_its_subckts() {
        let netlist = kit_netlist();
        let text = extract(&netlist, "sg13g2_IOPadOut4mA").unwrap();
        let (copied, _) = read(&text).unwrap();
        let names: Vec<&str> = copied.iter().map(|subckt| subckt.name.as_str()).collect();

        assert_eq!(names.last(), Some(&"sg13g2_IOPadOut4mA"));
        for name in ["sg13g2_Clamp_N2N2D", "sg13g2_Clamp_P2N2D", "sg13g2_DCNDiode", "sg13g2_LevelUpInv"] {
            assert!(names.contains(&name), "{name} missing from {names:?}");
        }
        for name in ["sg13g2_IOPadIn", "sg13g2_LevelDown", "sg13g2_GateDecode", "sg13g2_Clamp_N8N8D"] {
            assert!(!names.contains(&name), "{name} copied needlessly");
        }

        // Defined before use, each once
        for (at, subckt) in copied.iter().enumerate() {
            assert_eq!(names.iter().filter(|name| **name == subckt.name).count(), 1, "{}", subckt.name);
            for used in &subckt.uses {
                if let Some(position) = names.iter().position(|name| name == used) {
                    assert!(position < at, "{used} comes after {}", subckt.name);
                }
            }
        }

        // Everything it uses from the netlist, and nothing more
        let (all, _) = read(&netlist).unwrap();
        let defined: Vec<&str> = all.iter().map(|subckt| subckt.name.as_str()).collect();
        for subckt in &copied {
            for used in subckt.uses.iter().filter(|used| defined.contains(&used.as_str())) {
                assert!(names.contains(&used.as_str()), "{used} not copied");
            }
        }
        assert_eq!(names.len(), 13, "{names:?}");
    }

    #[test]
    fn blocks_are_verbatim() {
        let netlist = kit_netlist();
        let text = extract(&netlist, "sg13g2_IOPadIn").unwrap();
        for subckt in read(&text).unwrap().0 {
            let block = subckt.lines.join("\n");
            assert!(netlist.contains(&block), "{block}");
        }
        assert!(text.contains("Xleveldown vdd vss iovdd iovss pad p2c sg13g2_LevelDown"));
    }

    #[test]
    fn ports_in_order() {
        let netlist = kit_netlist();
        assert_eq!(
            ports(&netlist, "sg13g2_IOPadInOut30mA").unwrap(),
            ["vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"]
        );
        assert!(ports(&netlist, "sg13g2_IOPadOut8mA").is_err());
    }

    #[test]
    fn unknown_cell_and_loops_fail() {
        assert!(extract(&kit_netlist(), "sg13g2_IOPadOut8mA").is_err());
        let looped = ".subckt a x\nX1 x b\n.ends a\n.subckt b x\nX1 x a\n.ends\n";
        assert!(extract(looped, "a").is_err());
        let continued = ".subckt top x\n+ y\nX1 x\n+ y leaf w=1u\n.ends top\n.subckt leaf p q\n.ends leaf\n";
        assert_eq!(ports(continued, "top").unwrap(), ["x", "y"]);
        assert!(extract(continued, "top").unwrap().starts_with(".subckt leaf"));
    }

    #[test]
    fn top_level_cards_come_first() {
        let netlist = ".subckt top a\nX1 a leaf\n.ends top\n.model dx D (is=1e-15\n+ n=1)\n.subckt leaf a\n.model inner D\n.ends leaf\n";
        let text = extract(netlist, "top").unwrap();
        assert!(text.starts_with(".model dx D (is=1e-15\n+ n=1)\n\n.subckt leaf"), "{text}");
        assert_eq!(text.matches(".model").count(), 2);
    }
}
