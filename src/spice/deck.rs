use std::collections::BTreeMap;

use anyhow::{Result, bail};

/// A field without a value, or a value that no field takes, is an error.
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len());
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("unclosed field in template");
        };
        let name = after[..end].trim();
        let Some(value) = values.get(name) else {
            bail!("template field {name} has no value");
        };
        out.push_str(value);
        used.insert(name);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for name in values.keys() {
        if !used.contains(name) {
            bail!("no template field takes {name}");
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_fields() {
        let values = BTreeMap::from([("load", "1p".to_string())]);
        assert_eq!(render("C1 pad 0 {{load}}\n.param x={a}", &values).unwrap(), "C1 pad 0 1p\n.param x={a}");
    }

    #[test]
    fn missing_and_unused_fields_fail() {
        let values = BTreeMap::from([("load", "1p".to_string())]);
        assert!(render("{{slew}}", &values).is_err());
        assert!(render("no fields", &values).is_err());
        assert!(render("{{load", &values).is_err());
    }
}
