// Ramp from a fixture waveform

use crate::ibis::Ramp;
use anyhow::{bail, Result};

/// Time where the waveform first passes `level` after `from`, linearly between samples.
pub fn crossing(times: &[f64], volts: &[f64], level: f64, from: f64) -> Option<f64> {
    for index in 1..times.len() {
        if times[index] < from {
            continue;
        }
        let (v0, v1) = (volts[index - 1], volts[index]);
        if (v0 - level) * (v1 - level) <= 0.0 && v0 != v1 {
            return Some(times[index - 1] + (level - v0) * (times[index] - times[index - 1]) / (v1 - v0));
        }
    }
    None
}

/// 20 % to 80 % of the swing after the input edge at `edge_at`.
pub fn ramp(times: &[f64], volts: &[f64], edge_at: f64, shown: &str) -> Result<Ramp> {
    if times.len() < 10 || times.len() != volts.len() {
        bail!("{shown}: waveform too short");
    }
    let before = times.iter().rposition(|&t| t < edge_at).ok_or_else(|| anyhow::anyhow!("{shown}: no sample before the edge"))?;
    let start = volts[before];
    let end = volts[volts.len() - 1];
    let swing = end - start;
    if swing.abs() < 1e-3 {
        bail!("{shown}: the pad does not switch ({start} V to {end} V)");
    }
    let stop = times[times.len() - 1];
    let late = times.iter().position(|&t| t >= edge_at + 0.8 * (stop - edge_at)).unwrap_or(times.len() - 1);
    if (volts[late] - end).abs() > 0.01 * swing.abs() {
        bail!("{shown}: the pad has not settled by the end of the run");
    }
    let t20 = crossing(times, volts, start + 0.2 * swing, edge_at);
    let t80 = crossing(times, volts, start + 0.8 * swing, edge_at);
    match (t20, t80) {
        (Some(t20), Some(t80)) if t80 > t20 => Ok(Ramp { dv: 0.6 * swing.abs(), dt: t80 - t20 }),
        _ => bail!("{shown}: no 20 % and 80 % crossings after the edge"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rc_edge_against_hand_calculation() {
        println!("ramp of an RC edge: 20 % to 80 % takes RC ln 4");
        let tau = 100e-12;
        let times: Vec<f64> = (0..4000).map(|i| i as f64 * 1e-12).collect();
        let volts: Vec<f64> = times.iter().map(|&t| if t < 1e-9 { 0.0 } else { 0.5 * (1.0 - (-(t - 1e-9) / tau).exp()) }).collect();
        let found = ramp(&times, &volts, 1e-9, "rc").unwrap();
        assert!((found.dv - 0.3).abs() < 1e-6);
        assert!((found.dt / (tau * 4f64.ln()) - 1.0).abs() < 0.01, "dt {}", found.dt);
        let falling: Vec<f64> = volts.iter().map(|v| 3.3 - v).collect();
        let down = ramp(&times, &falling, 1e-9, "rc fall").unwrap();
        assert!((down.dt - found.dt).abs() < 1e-15 && down.dv > 0.0);
    }

    #[test]
    fn flat_or_unsettled_fails() {
        println!("a waveform that never switches, or has not settled, fails");
        let times: Vec<f64> = (0..100).map(|i| i as f64 * 1e-10).collect();
        assert!(ramp(&times, &vec![0.2; 100], 1e-9, "flat").is_err());
        let slow: Vec<f64> = times.iter().map(|&t| t * 1e8).collect();
        assert!(ramp(&times, &slow, 1e-9, "slow").is_err());
    }
}
