// Edge measurements on pad waveforms

use anyhow::{bail, Result};

/// Delay limit of the figure table: 5 %, or 2 ps where that is larger.
pub const DELAY_LIMIT_PCT: f64 = 5.0;
pub const DELAY_FLOOR_S: f64 = 2e-12;

/// A sampled waveform.
#[derive(Debug, Clone)]
pub struct Trace {
    pub times: Vec<f64>,
    pub volts: Vec<f64>,
}

impl Trace {
    pub fn at(&self, time: f64) -> f64 {
        crate::ibis::interpolate(&self.times, &self.volts, time)
    }

    /// First time in [from, to] where the trace passes `level` going up (rising) or down.
    pub fn crossing(&self, level: f64, rising: bool, from: f64, to: f64) -> Option<f64> {
        self.crossing_slope(level, rising, from, to).map(|(time, _)| time)
    }

    /// The first crossing as `crossing` finds it, with the slope of the sample step it lies in.
    pub fn crossing_slope(&self, level: f64, rising: bool, from: f64, to: f64) -> Option<(f64, f64)> {
        for index in 1..self.times.len() {
            let (t0, t1) = (self.times[index - 1], self.times[index]);
            if t1 < from || t0 > to {
                continue;
            }
            let (v0, v1) = (self.volts[index - 1], self.volts[index]);
            let passes = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
            if passes {
                let t = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
                if t >= from && t <= to {
                    return Some((t, (v1 - v0) / (t1 - t0)));
                }
            }
        }
        None
    }
}

/// Error of a delay with the 2 ps floor folded in, so that DELAY_LIMIT_PCT stands for 5 % or 2 ps.
pub fn delay_error_pct(reference: f64, value: f64) -> f64 {
    let scale = reference.abs().max(DELAY_FLOOR_S * 100.0 / DELAY_LIMIT_PCT);
    100.0 * (value - reference).abs() / scale
}

/// One edge of a pattern: the input's 50 % time, the window it owns, and its direction at the pad.
#[derive(Debug, Clone, Copy)]
pub struct Edge {
    pub input_at: f64,
    pub window_end: f64,
    pub rising: bool,
}

/// Pad levels settled before and after an edge, from the transistor trace.
pub fn levels(reference: &Trace, edge: &Edge, settle_before: f64) -> (f64, f64) {
    (reference.at(edge.input_at - settle_before), reference.at(edge.window_end))
}

/// What one edge gave on the transistor and the playback.
#[derive(Debug, Clone, Copy)]
pub struct EdgeFigures {
    pub delay_pct: f64,
    pub transition_pct: f64,
    pub transistor_delay: f64,
    pub playback_delay: f64,
    pub transistor_transition: f64,
    pub playback_transition: f64,
    /// Largest difference of the playback from the transistor over the edge's window, as a share
    /// of the transistor's swing.
    pub voltage_pct: f64,
    pub missed: bool,
}

/// Delay to the mid level and 20 % to 80 % time, measured in the transistor's direction. A playback
/// crossing missing from the window is taken at the window's end, which fails its figure.
/// Returns None when the transistor itself does not cross.
pub fn compare_edge(reference: &Trace, playback: &Trace, edge: &Edge, settle_before: f64) -> Option<EdgeFigures> {
    let (start, end) = levels(reference, edge, settle_before);
    let swing = end - start;
    let rising = swing > 0.0;
    if swing.abs() < 1e-6 || rising != edge.rising {
        return None;
    }
    let level = |share: f64| start + share * swing;
    let from = edge.input_at - settle_before;
    let cross = |trace: &Trace, share: f64| trace.crossing(level(share), rising, from, edge.window_end);
    let (t20, t50, t80) = (cross(reference, 0.2)?, cross(reference, 0.5)?, cross(reference, 0.8)?);
    let found = [cross(playback, 0.2), cross(playback, 0.5), cross(playback, 0.8)];
    let missed = found.iter().any(Option::is_none);
    let [p20, p50, p80] = found.map(|time| time.unwrap_or(edge.window_end));
    let (transistor_delay, playback_delay) = (t50 - edge.input_at, p50 - edge.input_at);
    let (transistor_transition, playback_transition) = (t80 - t20, (p80 - p20).max(0.0));
    let voltage_pct = reference
        .times
        .iter()
        .zip(&reference.volts)
        .filter(|(time, _)| **time >= from && **time <= edge.window_end)
        .map(|(time, volts)| 100.0 * (playback.at(*time) - volts).abs() / swing.abs())
        .fold(0.0, f64::max);
    Some(EdgeFigures {
        delay_pct: delay_error_pct(transistor_delay, playback_delay),
        transition_pct: if missed { 100.0 * (edge.window_end - t20) / transistor_transition } else { crate::figures::relative_error_pct(transistor_transition, playback_transition) },
        transistor_delay,
        playback_delay,
        transistor_transition,
        playback_transition,
        voltage_pct,
        missed,
    })
}

/// A playback's time error counts as its voltage error on the transistor's slope while the two
/// agree in sign and within this factor.
pub const OFFSET_FACTOR: f64 = 2.0;

/// One crossing of an edge on the transistor and the playback, with the transistor's slope and
/// the playback's voltage error at the transistor's crossing. Slope and voltages are taken in the
/// edge's direction, so a playback ahead of the transistor has a voltage error above zero.
#[derive(Debug, Clone, Copy)]
pub struct CrossingMiss {
    /// Share of the transistor's swing at which both traces are crossed.
    pub share: f64,
    pub transistor_at: f64,
    pub playback_at: f64,
    /// Transistor's slope at its crossing, in V/s.
    pub slope: f64,
    /// Playback minus transistor at the transistor's crossing, in V.
    pub voltage_error: f64,
    /// How far the transistor still lies from the level when the playback crosses it, in V, below
    /// zero where it has passed the level by then.
    pub transistor_short: f64,
}

impl CrossingMiss {
    pub fn time_error(&self) -> f64 {
        self.playback_at - self.transistor_at
    }

    /// The time error that the voltage error alone gives on the transistor's slope.
    pub fn offset_time(&self) -> f64 {
        -self.voltage_error / self.slope
    }

    pub fn ratio(&self) -> f64 {
        self.time_error() / self.offset_time()
    }

    /// True where the time error is the voltage error over the slope, as on a plateau or a slow
    /// tail, and false where it is larger, smaller or of the other sign.
    pub fn offset_explains(&self) -> bool {
        let ratio = self.ratio();
        (1.0 / OFFSET_FACTOR..=OFFSET_FACTOR).contains(&ratio)
    }
}

/// The crossing at `share` of the transistor's swing on both traces, with the levels and window
/// of `compare_edge`. A crossing missing from the window on either trace is an error.
pub fn crossing_miss(reference: &Trace, playback: &Trace, edge: &Edge, settle_before: f64, share: f64) -> Result<CrossingMiss> {
    let (start, end) = levels(reference, edge, settle_before);
    let swing = end - start;
    let rising = swing > 0.0;
    if swing.abs() < 1e-6 || rising != edge.rising {
        bail!("the transistor does not switch in the edge's direction ({start:.4} V to {end:.4} V)");
    }
    let level = start + share * swing;
    let from = edge.input_at - settle_before;
    let percent = 100.0 * share;
    let Some((transistor_at, slope)) = reference.crossing_slope(level, rising, from, edge.window_end) else {
        bail!("the transistor does not cross its {percent:.0} % level ({level:.4} V) in the window");
    };
    let Some(playback_at) = playback.crossing(level, rising, from, edge.window_end) else {
        bail!("the playback does not cross the transistor's {percent:.0} % level ({level:.4} V) in the window");
    };
    let direction = swing.signum();
    Ok(CrossingMiss {
        share,
        transistor_at,
        playback_at,
        slope: direction * slope,
        voltage_error: direction * (playback.at(transistor_at) - reference.at(transistor_at)),
        transistor_short: direction * (level - reference.at(playback_at)),
    })
}

/// Of the 20 % and 80 % crossings, the one whose time error is larger, which sets most of a
/// 20 % to 80 % miss.
pub fn transition_miss(reference: &Trace, playback: &Trace, edge: &Edge, settle_before: f64) -> Result<CrossingMiss> {
    let low = crossing_miss(reference, playback, edge, settle_before, 0.2)?;
    let high = crossing_miss(reference, playback, edge, settle_before, 0.8)?;
    Ok(larger_miss(low, high))
}

/// The crossing with the larger time error, the first where both are equal.
pub fn larger_miss(first: CrossingMiss, second: CrossingMiss) -> CrossingMiss {
    if second.time_error().abs() > first.time_error().abs() {
        second
    } else {
        first
    }
}

/// Band around an inner node's final value inside which it counts as settled, as a share of its swing.
pub const GATE_BAND_PCT: f64 = 1.0;

/// Timing of an inner node of the transistor pad over one edge's window.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GateTiming {
    /// Level before the edge and at the window's end.
    pub start: f64,
    pub end: f64,
    /// From the input's 50 % time to the node's mid level, where it moved at all.
    pub crossing: Option<f64>,
    /// From the input's 50 % time to the last time the node lay outside GATE_BAND_PCT of its
    /// swing around its final value.
    pub settled: Option<f64>,
    /// Move over the last tenth of the window, as a share of its swing.
    pub moved_pct: f64,
}

/// Crossing, settling and last move of an inner node over an edge's window of length `half`.
pub fn gate_timing(trace: &Trace, edge: &Edge, half: f64, settle_before: f64) -> GateTiming {
    let (start, end) = levels(trace, edge, settle_before);
    let swing = end - start;
    if swing.abs() < 1e-3 {
        return GateTiming { start, end, crossing: None, settled: None, moved_pct: 0.0 };
    }
    let crossing = trace.crossing((start + end) / 2.0, swing > 0.0, edge.input_at, edge.window_end).map(|time| time - edge.input_at);
    let band = GATE_BAND_PCT / 100.0 * swing.abs();
    let mut settled = Some(0.0);
    for (time, volts) in trace.times.iter().zip(&trace.volts) {
        if *time >= edge.input_at && *time <= edge.window_end && (volts - end).abs() > band {
            settled = Some(time - edge.input_at);
        }
    }
    let moved_pct = 100.0 * (end - trace.at(edge.window_end - 0.1 * half)).abs() / swing.abs();
    GateTiming { start, end, crossing, settled, moved_pct }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp(start: f64, rise_at: f64, width: f64, high: f64) -> Trace {
        let times: Vec<f64> = (0..=2000).map(|i| i as f64 * 1e-12).collect();
        let volts = times.iter().map(|&t| start + (high - start) * ((t - rise_at) / width).clamp(0.0, 1.0)).collect();
        Trace { times, volts }
    }

    fn edge(rising: bool) -> Edge {
        Edge { input_at: 0.5e-9, window_end: 1.9e-9, rising }
    }

    #[test]
    fn equal_traces_give_zero() {
        println!("timing: equal traces give zero delay and edge errors");
        let trace = ramp(0.0, 0.6e-9, 0.2e-9, 1.0);
        let found = compare_edge(&trace, &trace, &edge(true), 0.1e-9).unwrap();
        assert!(found.delay_pct < 1e-9 && found.transition_pct < 1e-9 && !found.missed);
        assert!((found.transistor_delay - 0.2e-9).abs() < 1e-13);
    }

    #[test]
    fn late_and_slow_playback() {
        println!("timing: a later and slower playback edge shows in delay and edge errors");
        let reference = ramp(0.0, 0.6e-9, 0.2e-9, 1.0);
        let playback = ramp(0.0, 0.62e-9, 0.4e-9, 1.0);
        let found = compare_edge(&reference, &playback, &edge(true), 0.1e-9).unwrap();
        assert!((found.transition_pct - 100.0).abs() < 0.5, "{found:?}");
        assert!((found.delay_pct - 60.0).abs() < 0.5, "{found:?}");
    }

    #[test]
    fn never_crossing_playback_is_a_miss() {
        println!("timing: a playback that never crosses is a measured miss at the window's end");
        let reference = ramp(0.0, 0.6e-9, 0.2e-9, 1.0);
        let flat = ramp(0.0, 5e-9, 0.2e-9, 1.0);
        let found = compare_edge(&reference, &flat, &edge(true), 0.1e-9).unwrap();
        assert!(found.missed);
        assert!((found.playback_delay - (1.9e-9 - 0.5e-9)).abs() < 1e-15);
        assert!(found.delay_pct > DELAY_LIMIT_PCT && found.transition_pct > 5.0);
    }

    #[test]
    fn crossing_in_the_transistor_direction_only() {
        println!("timing: a playback that moves the wrong way never crosses in the transistor's direction");
        let reference = ramp(0.0, 0.6e-9, 0.2e-9, 1.0);
        let wrong = ramp(1.0, 0.6e-9, 0.2e-9, 0.0);
        assert!(compare_edge(&reference, &wrong, &edge(true), 0.1e-9).unwrap().missed);
        assert!(compare_edge(&reference, &reference, &edge(false), 0.1e-9).is_none());
    }

    #[test]
    fn delay_floor_both_sides() {
        println!("timing: 5 % or 2 ps, just inside and just past");
        assert!(delay_error_pct(10e-12, 11.99e-12) <= DELAY_LIMIT_PCT);
        assert!(delay_error_pct(10e-12, 12.01e-12) > DELAY_LIMIT_PCT);
        assert!(delay_error_pct(1e-9, 1.0499e-9) <= DELAY_LIMIT_PCT);
        assert!(delay_error_pct(1e-9, 1.0501e-9) > DELAY_LIMIT_PCT);
    }

    #[test]
    fn offset_on_a_ramp_by_hand() {
        println!("timing: a playback 10 mV ahead on a ramp of 5 V/ns crosses 2 ps early, rising and falling, at 20, 50 and 80 %");
        for (from, to) in [(0.0, 1.0), (1.0, 0.0)] {
            let reference = ramp(from, 0.6e-9, 0.2e-9, to);
            let ahead = if to > from { 0.01 } else { -0.01 };
            let playback = Trace { times: reference.times.clone(), volts: reference.volts.iter().map(|volts| volts + ahead).collect() };
            for share in [0.2, 0.5, 0.8] {
                let found = crossing_miss(&reference, &playback, &edge(to > from), 0.1e-9, share).unwrap();
                println!(
                    "  {from} V to {to} V at {share}: slope {:.4} V/ns, voltage error {:.4} mV, time error {:.4} ps, ratio {:.4}",
                    found.slope * 1e-9,
                    found.voltage_error * 1e3,
                    found.time_error() * 1e12,
                    found.ratio()
                );
                assert!((found.transistor_at - (0.6e-9 + share * 0.2e-9)).abs() < 1e-15, "{found:?}");
                assert!((found.slope - 5e9).abs() < 1e-3 * 5e9, "{found:?}");
                assert!((found.voltage_error - 0.01).abs() < 1e-9, "{found:?}");
                assert!((found.time_error() + 2e-12).abs() < 1e-16, "{found:?}");
                assert!((found.offset_time() + 2e-12).abs() < 1e-16, "{found:?}");
                assert!((found.transistor_short - 0.01).abs() < 1e-9, "{found:?}");
                assert!((found.ratio() - 1.0).abs() < 1e-6 && found.offset_explains());
            }
        }
    }

    #[test]
    fn step_past_a_plateau_is_larger() {
        println!("timing: a transistor plateau 10 mV short of the 50 % level moves a playback 20 mV ahead 0.3 ns early, far more than voltage error over slope");
        let shape = |offset: f64| {
            let times: Vec<f64> = (0..=2000).map(|i| i as f64 * 1e-12).collect();
            let volts = times
                .iter()
                .map(|&t| {
                    let first = 0.49 * ((t - 0.6e-9) / 0.1e-9).clamp(0.0, 1.0);
                    let second = 0.51 * ((t - 1.0e-9) / 0.1e-9).clamp(0.0, 1.0);
                    first + second + offset * ((t - 0.55e-9) / 0.01e-9).clamp(0.0, 1.0)
                })
                .collect();
            Trace { times, volts }
        };
        let (reference, playback) = (shape(0.0), shape(0.02));
        let found = crossing_miss(&reference, &playback, &Edge { input_at: 0.5e-9, window_end: 1.9e-9, rising: true }, 0.1e-9, 0.5).unwrap();
        println!("  time error {:.1} ps, voltage error over slope {:.2} ps, ratio {:.1}, transistor short {:.1} mV", found.time_error() * 1e12, found.offset_time() * 1e12, found.ratio(), found.transistor_short * 1e3);
        assert!((found.transistor_at - (1.0e-9 + 0.01 / 5.1e9)).abs() < 1e-15, "{found:?}");
        assert!((found.playback_at - (0.6e-9 + 0.48 / 4.9e9)).abs() < 1e-15, "{found:?}");
        assert!((found.offset_time() + 0.02 / 5.1e9).abs() < 1e-16, "{found:?}");
        assert!((found.transistor_short - 0.02).abs() < 1e-9, "{found:?}");
        assert!(found.ratio() > 50.0 && !found.offset_explains());
    }

    #[test]
    fn missing_crossing_fails() {
        println!("timing: a playback or transistor without the crossing in the window, or a transistor that moves the wrong way, fails");
        let reference = ramp(0.0, 0.6e-9, 0.2e-9, 1.0);
        let stuck = Trace { times: reference.times.clone(), volts: reference.volts.iter().map(|volts| volts.min(0.45)).collect() };
        for (name, playback, share, rising, fails) in [
            ("playback stuck at 0.45 V, 20 % level", &stuck, 0.2, true, false),
            ("playback stuck at 0.45 V, 50 % level", &stuck, 0.5, true, true),
            ("playback stuck at 0.45 V, 80 % level", &stuck, 0.8, true, true),
            ("transistor past its swing, 120 % level", &reference, 1.2, true, true),
            ("transistor rising on a falling edge", &reference, 0.5, false, true),
        ] {
            let outcome = crossing_miss(&reference, playback, &edge(rising), 0.1e-9, share);
            println!("  {name}: {}", outcome.as_ref().map(|found| format!("time error {:.1} ps", found.time_error() * 1e12)).unwrap_or_else(|error| error.to_string()));
            assert_eq!(outcome.is_err(), fails, "{name}");
        }
        assert!(transition_miss(&reference, &stuck, &edge(true), 0.1e-9).is_err());
    }

    fn miss_with(time_error: f64, offset_time: f64) -> CrossingMiss {
        CrossingMiss { share: 0.5, transistor_at: 1e-9, playback_at: 1e-9 + time_error, slope: 1e9, voltage_error: -offset_time * 1e9, transistor_short: 0.0 }
    }

    #[test]
    fn offset_factor_both_sides() {
        println!("timing: a time error 0.51 or 1.99 times voltage error over slope counts as the offset, 0.49, 2.01 and -1 times do not");
        assert_eq!(OFFSET_FACTOR, 2.0);
        for (factor, explains) in [(0.51, true), (1.99, true), (0.49, false), (2.01, false), (-1.0, false)] {
            for offset in [10e-12, -10e-12] {
                let found = miss_with(factor * offset, offset);
                println!("  ratio {:.3} with offset {:+.0} ps: {}", found.ratio(), offset * 1e12, found.offset_explains());
                assert_eq!(found.offset_explains(), explains, "{factor} {offset}");
            }
        }
    }

    #[test]
    fn larger_miss_in_both_orders() {
        println!("timing: of two crossings the one with the larger time error is taken, either order and either sign");
        let (small, large) = (miss_with(5e-12, 5e-12), miss_with(-30e-12, 5e-12));
        assert_eq!(larger_miss(small, large).time_error(), large.time_error());
        assert_eq!(larger_miss(large, small).time_error(), large.time_error());
        let (first, second) = (miss_with(7e-12, 1e-12), miss_with(-7e-12, 1e-12));
        assert_eq!(larger_miss(first, second).time_error(), first.time_error());
    }

    #[test]
    fn gate_timing_by_hand() {
        println!("timing: an inner node's mid crossing and settling on a ramp, falling and rising, against hand values");
        // a ramp from 0.6 ns to 0.8 ns: mid level at 0.7 ns, inside the 1 % band from 0.798 ns
        for (from, to) in [(0.0, 1.0), (3.3, 0.3)] {
            let trace = ramp(from, 0.6e-9, 0.2e-9, to);
            let found = gate_timing(&trace, &edge(to > from), 1.4e-9, 0.1e-9);
            assert!((found.crossing.unwrap() - 0.2e-9).abs() < 1e-15, "{found:?}");
            assert!((found.settled.unwrap() - 0.297e-9).abs() < 1.5e-12, "{found:?}");
            assert!(found.moved_pct < 1e-9);
        }
    }

    #[test]
    fn gate_settling_just_past_the_band() {
        println!("timing: a tail of 0.99 % of the swing counts as settled, one of 1.01 % does not");
        for (tail, inside) in [(0.0099, true), (0.0101, false)] {
            let mut trace = ramp(0.0, 0.6e-9, 0.2e-9, 1.0);
            for (time, volts) in trace.times.iter().zip(trace.volts.iter_mut()) {
                if (1.0e-9..1.2e-9).contains(time) {
                    *volts = 1.0 + tail;
                }
            }
            let found = gate_timing(&trace, &edge(true), 1.4e-9, 0.1e-9);
            let late = found.settled.unwrap() > 0.6e-9;
            assert_eq!(!late, inside, "{tail}: {found:?}");
        }
    }

    #[test]
    fn gate_without_swing_has_no_timing() {
        println!("timing: an inner node that does not move has no crossing and no settling time");
        let flat = ramp(0.5, 5e-9, 0.2e-9, 0.5);
        let found = gate_timing(&flat, &edge(true), 1.4e-9, 0.1e-9);
        assert!(found.crossing.is_none() && found.settled.is_none());
    }
}
