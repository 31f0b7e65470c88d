use std::collections::BTreeMap;

use anyhow::{Result, bail};

/// Fields that ngspice may print after a measured value.
const TRAILERS: [&str; 4] = ["targ=", "trig=", "from=", "to="];

/// Takes exactly the expected `name = value` figures from a run's printed lines.
///
/// A line whose first word is an expected name must hold one number after the `=`,
/// optionally followed by ngspice's own trig/targ or from/to fields, each holding a number.
/// Other lines are not figures and are passed over.
pub fn parse(text: &str, expected: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut figures = BTreeMap::new();
    for line in text.lines() {
        let Some((name, rest)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim().to_ascii_lowercase();
        if !expected.iter().any(|wanted| wanted.eq_ignore_ascii_case(&name)) {
            continue;
        }
        let mut words = rest.split_whitespace();
        let Some(word) = words.next() else {
            bail!("measure {name} has no value: {line:?}");
        };
        let value: f64 = match word.parse() {
            Ok(value) => value,
            Err(_) => bail!("measure {name} is not a number: {line:?}"),
        };
        if !value.is_finite() {
            bail!("measure {name} is not finite: {line:?}");
        }
        while let Some(word) = words.next() {
            let Some(key) = TRAILERS.iter().find(|key| word.starts_with(**key)) else {
                bail!("measure {name} has an unparsed tail: {line:?}");
            };

            // ngspice writes `targ= 4e-9`, and we also take `targ=4e-9`.
            let field = match &word[key.len()..] {
                "" => words.next(),
                joined => Some(joined),
            };
            let Some(field) = field else {
                bail!("measure {name} has an empty {key} field: {line:?}");
            };
            if !field.parse::<f64>().is_ok_and(f64::is_finite) {
                bail!("measure {name} has a {key} field that is not a finite number: {line:?}");
            }
        }
        if figures.insert(name.clone(), value).is_some() {
            bail!("measure {name} is printed twice");
        }
    }
    let missing: Vec<&String> =
        expected.iter().filter(|wanted| !figures.contains_key(&wanted.to_ascii_lowercase())).collect();
    if !missing.is_empty() {
        bail!("missing measures: {missing:?}");
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn takes_expected_figures() {
        let text = "tin                 =   2.56250e-09\n\
                    delay = 1.5e-09 targ= 4.0e-09 trig= 2.5e-09\n\
                    charge = -3.2e-13 from= 1.0e-09 to= 9.0e-09\n\
                    tnom = 27\n";
        let figures = parse(text, &names(&["tin", "delay", "charge"])).unwrap();
        assert_eq!(figures["tin"], 2.5625e-9);
        assert_eq!(figures["delay"], 1.5e-9);
        assert_eq!(figures["charge"], -3.2e-13);
        assert!(!figures.contains_key("tnom"));
    }

    #[test]
    fn missing_value_fails() {
        let error = parse("tin = 1e-9\n", &names(&["tin", "tout"])).unwrap_err();
        assert!(error.to_string().contains("tout"));
    }

    #[test]
    fn repeated_value_fails() {
        let error = parse("tin = 1e-9\ntin = 2e-9\n", &names(&["tin"])).unwrap_err();
        assert!(error.to_string().contains("twice"));
    }

    #[test]
    fn garbled_value_fails() {
        assert!(parse("tout = failed\n", &names(&["tout"])).is_err());
        assert!(parse("tout = 1.2e-0x9\n", &names(&["tout"])).is_err());
        assert!(parse("tout = nan\n", &names(&["tout"])).is_err());
        assert!(parse("tout =\n", &names(&["tout"])).is_err());
        assert!(parse("tout = 1e-9 stray\n", &names(&["tout"])).is_err());
    }

    #[test]
    fn a_trailer_field_must_hold_a_number() {
        let expect = names(&["delay"]);
        assert!(parse("delay = 1e-9 targ= junk\n", &expect).is_err(), "spaced targ");
        assert!(parse("delay = 1e-9 targ=junk\n", &expect).is_err(), "joined targ");
        assert!(parse("delay = 1e-9 targ= 4e-9 trig= 2e-9x\n", &expect).is_err(), "spaced trig");
        assert!(parse("delay = 1e-9 targ=4e-9 trig=2e-9x\n", &expect).is_err(), "joined trig");
        assert!(parse("delay = 1e-9 targ= nan\n", &expect).is_err(), "spaced nan");
        assert!(parse("delay = 1e-9 targ=inf\n", &expect).is_err(), "joined inf");

        let spaced = parse("delay = 1e-9 targ= 4e-9 trig= 3e-9\n", &expect).unwrap();
        let joined = parse("delay = 1e-9 targ=4e-9 trig=3e-9\n", &expect).unwrap();
        assert_eq!(spaced["delay"], 1e-9);
        assert_eq!(joined["delay"], 1e-9);
    }
}
