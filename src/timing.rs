// Edge measurements on pad waveforms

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
                    return Some(t);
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
