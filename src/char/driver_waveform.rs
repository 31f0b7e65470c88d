use anyhow::{Result, anyhow, bail, ensure};

use super::cells::Edge;
use crate::kit::Corner;

/// Every arc from a pad is characterised with the pad edge of this driver at the first input
/// transition and the last load of its c2p to pad grid, the slowest edge of the strongest
/// driver.
pub const DRIVER: &str = "sg13g2_IOPadOut30mA";

/// The shares of the swing at which the edge is measured and written, from 0 to 1. They
/// hold the kit's slew and delay thresholds.
pub const SHARES: [f64; 25] = [
    0.0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9,
    0.95, 0.98, 0.99, 1.0,
];

/// The edge only approaches its rails, so the first and last shares are measured this far
/// inside them.
pub const END_SHARE: f64 = 0.001;

/// The share at which a deck measures each share of SHARES.
pub fn measured_share(share: f64) -> f64 {
    share.clamp(END_SHARE, 1.0 - END_SHARE)
}

/// The names that the Liberty file gives the two waveforms.
pub fn liberty_name(edge: Edge) -> String {
    format!("pad_edge_{}", edge.name())
}

/// An input edge as the share of the swing covered against time. The time is counted from
/// the first share, in units of the time between the edge's slew thresholds.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    pub edge: Edge,
    pub shares: Vec<f64>,
    pub times: Vec<f64>,
}

/// The shares of the swing at which an edge crosses its lower and then its upper slew
/// threshold.
pub fn slew_shares(corner: &Corner, edge: Edge) -> (f64, f64) {
    let header = &corner.header;
    match edge {
        Edge::Rise => (header.slew_lower_threshold_pct_rise / 100.0, header.slew_upper_threshold_pct_rise / 100.0),
        Edge::Fall => {
            (1.0 - header.slew_upper_threshold_pct_fall / 100.0, 1.0 - header.slew_lower_threshold_pct_fall / 100.0)
        }
    }
}

fn interpolate(xs: &[f64], ys: &[f64], x: f64) -> Option<f64> {
    let i = xs.windows(2).position(|pair| pair[0] <= x && x <= pair[1])?;
    let (x0, x1, y0, y1) = (xs[i], xs[i + 1], ys[i], ys[i + 1]);
    Some(y0 + (y1 - y0) * (x - x0) / (x1 - x0))
}

impl DriverWaveform {
    /// From the times at which a measured edge crossed each share of its swing.
    pub fn from_crossings(corner: &Corner, edge: Edge, shares: &[f64], crossings: &[f64]) -> Result<DriverWaveform> {
        ensure!(
            shares.len() == crossings.len() && shares.len() >= 2,
            "{} shares for {} crossings",
            shares.len(),
            crossings.len()
        );
        ensure!(shares.first() == Some(&0.0) && shares.last() == Some(&1.0), "the shares must run from 0 to 1");
        ensure!(shares.windows(2).all(|pair| pair[1] > pair[0]), "the shares must increase");
        ensure!(crossings.iter().all(|time| time.is_finite()), "a crossing time is not a number");
        if let Some(k) = crossings.windows(2).position(|pair| !(pair[1] > pair[0])) {
            bail!("the edge crossed {} of its swing no later than {}", shares[k + 1], shares[k]);
        }

        let (first, second) = slew_shares(corner, edge);
        let at = |share: f64| {
            interpolate(shares, crossings, share).ok_or_else(|| anyhow!("no crossing spans the share {share}"))
        };
        let span = at(second)? - at(first)?;
        let times = crossings.iter().map(|time| (time - crossings[0]) / span).collect();
        Ok(DriverWaveform { edge, shares: shares.to_vec(), times })
    }

    /// The waveform's length for a table transition of `slew` ns, in seconds.
    pub fn length(&self, corner: &Corner, slew: f64) -> f64 {
        self.times.last().unwrap() * slew * 1e-9 * corner.header.slew_derate_from_library
    }

    /// Its times for a table transition of `slew`, in the unit of the transition.
    pub fn scaled(&self, corner: &Corner, slew: f64) -> Vec<f64> {
        self.times.iter().map(|time| time * slew * corner.header.slew_derate_from_library).collect()
    }

    /// PWL points of a source that leaves `v_start` at `t_start` seconds along the waveform
    /// for a table transition of `slew` ns and ends at `v_end`.
    pub fn pwl(&self, corner: &Corner, slew: f64, t_start: f64, v_start: f64, v_end: f64) -> String {
        let mut words = vec!["0".to_string(), volts(v_start)];
        for (time, share) in self.scaled(corner, slew * 1e-9).iter().zip(&self.shares) {
            words.push(seconds(t_start + time));
            words.push(volts(v_start + share * (v_end - v_start)));
        }
        words.join(" ")
    }
}

// Rounded, so that sums of times and shares of the supply print without float noise.
pub fn volts(value: f64) -> String {
    format!("{}", (value * 1e9).round() / 1e9)
}

fn seconds(value: f64) -> String {
    format!("{:e}", (value * 1e18).round() / 1e18)
}

/// The rising and falling waveforms of one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveforms {
    pub rise: DriverWaveform,
    pub fall: DriverWaveform,
}

impl DriverWaveforms {
    pub fn edge(&self, edge: Edge) -> &DriverWaveform {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::decks::tests::corner;

    fn assert_near(found: f64, expected: f64) {
        assert!((found - expected).abs() <= 1e-12 * expected.abs().max(1.0), "{found:e} against {expected:e}");
    }

    // A made-up edge whose pieces all differ: 0 to 10% in 1 ns, 10 to 50% in 2 ns, 50 to 90%
    // in 3 ns and 90 to 100% in 4 ns.
    const SHARES: [f64; 5] = [0.0, 0.1, 0.5, 0.9, 1.0];
    const CROSSINGS: [f64; 5] = [1e-9, 2e-9, 4e-9, 7e-9, 11e-9];

    #[test]
    fn times_are_counted_in_the_span_of_the_slew_thresholds() {
        let mut corner = corner();
        corner.header.slew_lower_threshold_pct_rise = 10.0;
        corner.header.slew_upper_threshold_pct_rise = 90.0;

        // 10% at 2 ns and 90% at 7 ns, so the unit is 5 ns and time counts from 1 ns.
        let waveform = DriverWaveform::from_crossings(&corner, Edge::Rise, &SHARES, &CROSSINGS).unwrap();
        for (found, expected) in waveform.times.iter().zip([0.0, 0.2, 0.6, 1.2, 2.0]) {
            assert_near(*found, expected);
        }

        // Thresholds off the listed shares are interpolated: 30% lies at 3 ns and 70% at 5.5 ns.
        corner.header.slew_lower_threshold_pct_rise = 30.0;
        corner.header.slew_upper_threshold_pct_rise = 70.0;
        let waveform = DriverWaveform::from_crossings(&corner, Edge::Rise, &SHARES, &CROSSINGS).unwrap();
        assert_near(waveform.times[4], 10.0 / 2.5);
    }

    #[test]
    fn a_fall_takes_its_own_thresholds_as_shares_of_the_swing_covered() {
        let mut corner = corner();
        // The voltage falls through 70% of the swing first, at 30% covered, and through 20%
        // last, at 80% covered.
        corner.header.slew_upper_threshold_pct_fall = 70.0;
        corner.header.slew_lower_threshold_pct_fall = 20.0;
        assert_eq!(slew_shares(&corner, Edge::Fall), (1.0 - 0.7, 1.0 - 0.2));

        // 30% covered at 3 ns and 80% at 6.25 ns, 3.25 ns apart.
        let waveform = DriverWaveform::from_crossings(&corner, Edge::Fall, &SHARES, &CROSSINGS).unwrap();
        assert_near(waveform.times[4], 10.0 / 3.25);
        let rise = DriverWaveform::from_crossings(&corner, Edge::Rise, &SHARES, &CROSSINGS).unwrap();
        assert!((rise.times[4] - waveform.times[4]).abs() > 0.1);
    }

    #[test]
    fn a_garbled_edge_fails() {
        let corner = corner();
        let from =
            |shares: &[f64], crossings: &[f64]| DriverWaveform::from_crossings(&corner, Edge::Rise, shares, crossings);
        assert!(from(&SHARES, &CROSSINGS).is_ok());
        assert!(from(&SHARES, &CROSSINGS[..4]).is_err());
        assert!(from(&SHARES[..4], &CROSSINGS[..4]).is_err());
        assert!(from(&[0.0, 0.5, 0.1, 0.9, 1.0], &CROSSINGS).is_err());
        let error = from(&SHARES, &[1e-9, 2e-9, 4e-9, 4e-9, 11e-9]).unwrap_err().to_string();
        assert!(error.contains("no later than"), "{error}");
        assert!(from(&SHARES, &[1e-9, 2e-9, f64::NAN, 7e-9, 11e-9]).is_err());

        // Shares that miss a threshold cannot place it.
        assert!(from(&[0.0, 0.05, 1.0], &[1e-9, 2e-9, 3e-9]).is_ok());
        let mut narrow = corner.clone();
        narrow.header.slew_upper_threshold_pct_rise = 100.5;
        let error = DriverWaveform::from_crossings(&narrow, Edge::Rise, &SHARES, &CROSSINGS).unwrap_err();
        assert!(error.to_string().contains("no crossing spans"), "{error}");
    }

    #[test]
    fn a_source_follows_the_waveform_at_its_transition() {
        let mut corner = corner();
        corner.header.slew_lower_threshold_pct_rise = 10.0;
        corner.header.slew_upper_threshold_pct_rise = 90.0;
        corner.header.slew_derate_from_library = 0.5;
        let waveform = DriverWaveform::from_crossings(&corner, Edge::Rise, &SHARES, &CROSSINGS).unwrap();

        // A 2 ns table transition is 1 ns between the thresholds, so the 10% point comes
        // 0.2 ns after the start and the whole edge takes 2 ns.
        assert_near(waveform.length(&corner, 2.0), 2e-9);
        assert_eq!(
            waveform.pwl(&corner, 2.0, 0.5e-9, 0.0, 3.3),
            "0 0 5e-10 0 7e-10 0.33 1.1e-9 1.65 1.7e-9 2.97 2.5e-9 3.3"
        );

        // A falling source covers the same shares downwards.
        let fall = DriverWaveform { edge: Edge::Fall, ..waveform };
        assert_eq!(
            fall.pwl(&corner, 2.0, 0.5e-9, 3.3, 0.0),
            "0 3.3 5e-10 3.3 7e-10 2.97 1.1e-9 1.65 1.7e-9 0.33 2.5e-9 0"
        );
    }
}
