use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

pub const LIMITS_FILE: &str = "signoff/wholepad.limits.toml";

#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub kit: String,
    pub arc: ArcBound,
    /// The kit comparison's bound on a corner's median error, in per cent.
    pub reference_plain_pct: f64,
}

/// An arc figure passes when it is within either bound of its reference.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ArcBound {
    pub pct: f64,
    pub ns: f64,
}

impl ArcBound {
    pub fn half(self) -> ArcBound {
        ArcBound { pct: self.pct / 2.0, ns: self.ns / 2.0 }
    }

    /// The error of `value` as a share of what the bound allows at `reference`, NaN where
    /// either is not a number.
    pub fn share(self, reference: f64, value: f64) -> f64 {
        (value - reference).abs() / (self.pct / 100.0 * reference.abs()).max(self.ns)
    }

    /// A NaN on either side is a miss.
    pub fn misses(self, reference: f64, value: f64) -> bool {
        !(self.share(reference, value) <= 1.0)
    }
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Limits::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Limits> {
        let document: toml::Table = text.parse()?;
        let kit = document.get("kit").and_then(toml::Value::as_str).ok_or_else(|| anyhow!("there is no kit"))?;
        let limits = document
            .get("limits")
            .and_then(toml::Value::as_table)
            .ok_or_else(|| anyhow!("there is no [limits] table"))?;
        let positive = |key: &str| -> Result<f64> {
            let value = limits.get(key).ok_or_else(|| anyhow!("[limits] has no {key}"))?;
            let number = match value {
                toml::Value::Integer(number) => *number as f64,
                toml::Value::Float(number) => *number,
                other => bail!("[limits] {key} is {other}, not a number"),
            };
            if !(number > 0.0 && number.is_finite()) {
                bail!("[limits] {key} is {number}, not a positive number");
            }
            Ok(number)
        };
        Ok(Limits {
            kit: kit.to_string(),
            arc: ArcBound { pct: positive("arc_error_pct")?, ns: positive("arc_error_ps")? / 1000.0 },
            reference_plain_pct: positive("reference_plain_pct")?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "kind = \"models\"\nkit = \"nokit\"\n[limits]\narc_error_pct = 5\narc_error_ps = 2.5\nreference_plain_pct = 25\n";

    #[test]
    fn reads_the_project_limits() {
        let limits = Limits::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS_FILE)).unwrap();
        assert_eq!(limits.arc, ArcBound { pct: 5.0, ns: 0.002 });
        assert_eq!(limits.reference_plain_pct, 25.0);
        assert_eq!(limits.kit, "ihp-sg13g2");
    }

    #[test]
    fn reads_integers_and_floats() {
        let limits = Limits::parse(TEXT).unwrap();
        assert_eq!(limits.arc, ArcBound { pct: 5.0, ns: 0.0025 });
        assert_eq!(limits.arc.half(), ArcBound { pct: 2.5, ns: 0.00125 });
    }

    #[test]
    fn missing_or_garbled_limits_fail() {
        for (from, to) in [
            ("arc_error_pct = 5\n", ""),
            ("arc_error_pct = 5", "arc_error_pct = \"5\""),
            ("arc_error_ps = 2.5", "arc_error_ps = 0"),
            ("arc_error_ps = 2.5", "arc_error_ps = -1"),
            ("reference_plain_pct = 25", "reference_plain_pct = nan"),
            ("[limits]", "[limit]"),
            ("kit = \"nokit\"\n", ""),
            ("= 25", "= "),
        ] {
            let text = TEXT.replace(from, to);
            assert_ne!(text, TEXT);
            assert!(Limits::parse(&text).is_err(), "{text}");
        }
        assert!(Limits::read(Path::new("signoff/nokit.limits.toml")).is_err());
    }

    #[test]
    fn misses_just_past_either_bound() {
        let bound = ArcBound { pct: 5.0, ns: 0.002 };

        // Percentage side, above and below the reference
        assert!(!bound.misses(1.0, 1.0499));
        assert!(bound.misses(1.0, 1.0501));
        assert!(!bound.misses(1.0, 0.9501));
        assert!(bound.misses(1.0, 0.9499));

        // Absolute side, where 5% of 0.01 ns is below 2 ps
        assert!(!bound.misses(0.01, 0.0119));
        assert!(bound.misses(0.01, 0.01201));
        assert!(bound.misses(0.01, 0.00799));
        assert!(bound.misses(1.0, f64::NAN));
        assert!(bound.misses(f64::NAN, 1.0));
        assert!(bound.misses(1.0, f64::INFINITY));

        // 25 ps off 1 ns is half of 5%, and 1 ps off 10 ps is half of the 2 ps floor
        assert!((bound.share(1.0, 1.025) - 0.5).abs() < 1e-12);
        assert!((bound.share(0.01, 0.009) - 0.5).abs() < 1e-12);
        assert!(bound.share(f64::NAN, 1.0).is_nan());
    }
}
