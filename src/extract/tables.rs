// I-V tables: resampling, clamp split and point placement

use crate::figures::{iv_error_pct, IV_LIMIT_PCT};
pub use crate::ibis::interpolate;
pub use crate::ibis::rules::MOST_POINTS;
use anyhow::{bail, Result};

/// A swept curve on increasing voltages.
#[derive(Debug, Clone)]
pub struct Sweep {
    pub volts: Vec<f64>,
    pub amps: Vec<f64>,
}


impl Sweep {
    /// The current at a voltage inside the sweep; outside it is an error.
    pub fn at(&self, volts: f64) -> Result<f64> {
        let (first, last) = (self.volts[0], self.volts[self.volts.len() - 1]);
        if volts < first - 1e-9 || volts > last + 1e-9 {
            bail!("{volts} V lies outside the sweep {first} V to {last} V");
        }
        Ok(interpolate(&self.volts, &self.amps, volts))
    }

    pub fn subtract(&self, other: &Sweep) -> Result<Sweep> {
        if self.volts.len() != other.volts.len() || self.volts.iter().zip(&other.volts).any(|(a, b)| (a - b).abs() > 1e-9) {
            bail!("sweeps on different voltages cannot be subtracted");
        }
        Ok(Sweep { volts: self.volts.clone(), amps: self.amps.iter().zip(&other.amps).map(|(a, b)| a - b).collect() })
    }
}

/// Where the driver-off sweep is split between the clamps.
#[derive(Debug, Clone, Copy)]
pub struct Split {
    /// Zero-current voltage, or the voltage of least current where there is no sign change.
    pub volts: f64,
    /// Last sweep voltage given to the GND clamp; the POWER clamp starts at the next one.
    pub last_ground: f64,
    pub first_power: f64,
}

/// Currents under this are read as no sign at all when the split is sought. ngspice resolves
/// branch currents to about its abstol (1 pA), and this is still 10^4 under the 10 uA floor.
pub const SIGN_FLOOR_AMPS: f64 = 1e-9;

pub fn split(off: &Sweep, supply: f64, column: &str) -> Result<Split> {
    let inside: Vec<usize> = (0..off.volts.len()).filter(|&i| off.volts[i] >= -1e-9 && off.volts[i] <= supply + 1e-9).collect();
    if inside.len() < 2 {
        bail!("column {column}: the driver-off sweep has under two points between 0 V and {supply} V");
    }
    let signed: Vec<usize> = inside.iter().copied().filter(|&i| off.amps[i].abs() > SIGN_FLOOR_AMPS).collect();
    let crossings: Vec<(usize, usize)> =
        signed.windows(2).filter(|pair| (off.amps[pair[0]] < 0.0) != (off.amps[pair[1]] < 0.0)).map(|pair| (pair[0], pair[1])).collect();
    match crossings.len() {
        0 => {
            let least = *inside.iter().min_by(|&&a, &&b| off.amps[a].abs().total_cmp(&off.amps[b].abs())).unwrap();
            let index = least.min(off.volts.len() - 2);
            Ok(Split { volts: off.volts[least], last_ground: off.volts[index], first_power: off.volts[index + 1] })
        }
        1 => {
            let (before, after) = crossings[0];
            let (v0, v1, i0, i1) = (off.volts[before], off.volts[after], off.amps[before], off.amps[after]);
            let volts = v0 - i0 * (v1 - v0) / (i1 - i0);
            let index = (before..after).rev().find(|&i| off.volts[i] <= volts).unwrap_or(before);
            Ok(Split { volts, last_ground: off.volts[index], first_power: off.volts[index + 1] })
        }
        count => bail!(
            "column {column}: the driver-off current changes sign {count} times between 0 V and {supply} V; the clamp split needs at most one"
        ),
    }
}

/// The GND clamp's share of the driver-off current at a pad voltage.
pub fn ground_share(off: &Sweep, split: &Split, volts: f64) -> Result<f64> {
    if volts <= split.last_ground + 1e-9 {
        off.at(volts)
    } else {
        Ok(0.0)
    }
}

/// The POWER clamp's share of the driver-off current at a pad voltage.
pub fn power_share(off: &Sweep, split: &Split, volts: f64) -> Result<f64> {
    if volts >= split.first_power - 1e-9 {
        off.at(volts)
    } else {
        Ok(0.0)
    }
}

/// Picks table points from the candidates so that linear interpolation through them meets
/// `target_pct` on every curve, with `required` always kept and at most `most` points.
/// Returns the chosen indices and the worst remaining error.
pub fn place_points(candidates: &[f64], curves: &[Vec<f64>], required: &[usize], target_pct: f64, most: usize) -> (Vec<usize>, f64) {
    place_points_by(candidates, curves, required, target_pct, most, &|_, reference, value| iv_error_pct(reference, value))
}

/// As place_points, with the error of each curve given by `error(curve, reference, value)`.
pub fn place_points_by(
    candidates: &[f64],
    curves: &[Vec<f64>],
    required: &[usize],
    target_pct: f64,
    most: usize,
    error: &dyn Fn(usize, f64, f64) -> f64,
) -> (Vec<usize>, f64) {
    let mut chosen: Vec<usize> = required.to_vec();
    chosen.push(0);
    chosen.push(candidates.len() - 1);
    chosen.sort_unstable();
    chosen.dedup();
    loop {
        // one pass over each interval between chosen points
        let mut worst = (0usize, 0.0f64);
        for (number, curve) in curves.iter().enumerate() {
            for pair in chosen.windows(2) {
                let (left, right) = (pair[0], pair[1]);
                let (x0, x1, y0, y1) = (candidates[left], candidates[right], curve[left], curve[right]);
                for index in left + 1..right {
                    let value = y0 + (y1 - y0) * (candidates[index] - x0) / (x1 - x0);
                    let miss = error(number, curve[index], value);
                    if miss > worst.1 {
                        worst = (index, miss);
                    }
                }
            }
        }
        if worst.1 <= target_pct || chosen.len() >= most {
            return (chosen, worst.1);
        }
        let at = chosen.partition_point(|&i| i < worst.0);
        chosen.insert(at, worst.0);
    }
}

/// Target error of point placement, a 25th of the I-V limit. On a line into a light load the
/// driver's static current sets the level of each flat step through the driver's own resistance,
/// so an interpolation error of 0.7 % puts a far-end plateau of the IHP pad about 8 mV off,
/// enough to move a crossing near it by a whole step.
pub const PLACE_TARGET_PCT: f64 = IV_LIMIT_PCT / 25.0;

/// The shared voltage axis for every table: -VDDmax to 2 VDDmax on the sweep step,
/// with the extra points given.
pub fn axis(most_supply: f64, step: f64, extra: &[f64]) -> Vec<f64> {
    let start = -most_supply;
    let count = ((3.0 * most_supply) / step).round() as usize;
    let mut points: Vec<f64> = (0..=count).map(|i| round_uv(start + i as f64 * step)).collect();
    for &x in extra {
        if x > start && x < 2.0 * most_supply {
            points.push(round_uv(x));
        }
    }
    points.sort_by(f64::total_cmp);
    points.dedup_by(|a, b| (*a - *b).abs() < 1e-7);
    points
}

pub fn round_uv(volts: f64) -> f64 {
    (volts * 1e6).round() / 1e6
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(volts: &[f64], f: impl Fn(f64) -> f64) -> Sweep {
        Sweep { volts: volts.to_vec(), amps: volts.iter().map(|&v| f(v)).collect() }
    }

    #[test]
    fn interpolation_off_grid_and_last_interval() {
        println!("interpolation between points, in the last interval and past the end");
        let xs = [0.0, 1.0, 2.5, 4.0];
        let ys = [1.0, -2.0, 7.0, 3.0];
        assert!((interpolate(&xs, &ys, 0.25) - 0.25).abs() < 1e-12);
        assert!((interpolate(&xs, &ys, 3.25) - 5.0).abs() < 1e-12);
        assert!((interpolate(&xs, &ys, 4.0) - 3.0).abs() < 1e-12);
        assert!((interpolate(&xs, &ys, 5.5) - -1.0).abs() < 1e-12);
        assert!((interpolate(&xs, &ys, -1.0) - 4.0).abs() < 1e-12);
    }

    #[test]
    fn sweep_outside_is_an_error() {
        println!("a sweep read outside its range fails");
        let sweep = line(&[0.0, 1.0], |v| v);
        assert!(sweep.at(1.5).is_err());
        assert!(sweep.at(-0.5).is_err());
    }

    #[test]
    fn odt_divider_split() {
        println!("on-die termination: 3887 ohm to 1.8 V and 4241 ohm to ground split at 0.939 V");
        let volts: Vec<f64> = (0..=540).map(|i| round_uv(-1.8 + i as f64 * 0.01)).collect();
        let off = line(&volts, |v| (v - 1.8) / 3887.0 + v / 4241.0);
        let split = split(&off, 1.8, "typ").unwrap();
        println!("  split at {:.4} V", split.volts);
        assert!((split.volts - 0.939).abs() < 0.0005);
        let slope = (off.at(1.0).unwrap() - off.at(0.9).unwrap()) / 0.1;
        assert!((1.0 / slope - 2028.0).abs() < 1.0);
        for &v in &volts {
            let sum = ground_share(&off, &split, v).unwrap() + power_share(&off, &split, v).unwrap();
            assert!((sum - off.at(v).unwrap()).abs() < 1e-15, "sum differs at {v}");
        }
    }

    #[test]
    fn split_with_no_sign_change_takes_least_current() {
        println!("no sign change: split at the least current");
        let volts: Vec<f64> = (0..=10).map(|i| i as f64 * 0.1).collect();
        let off = line(&volts, |v| 1e-6 + (v - 0.3).powi(2) * 1e-5);
        let split = split(&off, 1.0, "min").unwrap();
        assert!((split.volts - 0.3).abs() < 1e-9);
        let off = line(&volts, |v| 1e-6 + (v - 0.7).powi(2) * 1e-5);
        assert!((super::split(&off, 1.0, "min").unwrap().volts - 0.7).abs() < 1e-9);
    }

    #[test]
    fn split_with_two_sign_changes_fails() {
        println!("two sign changes name the column");
        let volts: Vec<f64> = (0..=10).map(|i| i as f64 * 0.1).collect();
        let off = line(&volts, |v| (v - 0.25) * (v - 0.75) * 1e-3);
        let error = split(&off, 1.0, "max").unwrap_err().to_string();
        assert!(error.contains("column max"), "{error}");
    }

    #[test]
    fn sign_noise_under_the_floor_is_ignored() {
        println!("sign flips under 1 nA do not count as crossings");
        let volts: Vec<f64> = (0..=10).map(|i| i as f64 * 0.1).collect();
        let off = line(&volts, |v| (v - 0.45) * 1e-6 + if (v * 10.0).round() as i64 % 2 == 0 { 5e-10 } else { -5e-10 });
        let found = split(&off, 1.0, "typ").unwrap();
        assert!((found.volts - 0.45).abs() < 0.01, "{found:?}");
        let off = line(&volts, |v| (v - 0.45) * 1e-9 + if (v * 10.0).round() as i64 % 2 == 0 { 2e-9 } else { -2e-9 });
        assert!(split(&off, 1.0, "typ").is_err());
    }

    #[test]
    fn placement_meets_target_and_keeps_required() {
        println!("placement: exponential curve within the target, required points kept");
        let xs: Vec<f64> = (0..=500).map(|i| i as f64 * 0.01).collect();
        let curve: Vec<f64> = xs.iter().map(|&x| 1e-6 * ((x / 0.3).exp() - 1.0)).collect();
        let (chosen, worst) = place_points(&xs, &[curve.clone()], &[123], 1.0, 100);
        assert!(worst <= 1.0, "worst {worst}");
        assert!(chosen.contains(&123) && chosen.len() <= 100);
        let (few, left) = place_points(&xs, &[curve], &[], 0.0, 5);
        assert_eq!(few.len(), 5);
        assert!(left > 1.0);
    }
}
