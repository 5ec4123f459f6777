// Hand RC edges of rdpad

// element values of tests/cases/rdpad.spi
pub const R_PULLDOWN: f64 = 500.0;
pub const R_PULLUP: f64 = 250.0;
pub const R_ON: f64 = 0.01;
pub const R_OFF: f64 = 1e9;
pub const R_LEAK: f64 = 1e6;
pub const C_PAD: f64 = 1e-12;
// switch model: on above vt + vh, off below vt - vh
const SWITCH_ON: f64 = 0.55;
const SWITCH_OFF: f64 = 0.45;

/// What the pad drives: a conductance to a voltage, and a capacitor beside the pad's own.
#[derive(Debug, Clone, Copy)]
pub struct Load {
    pub conductance: f64,
    pub volts: f64,
    pub c: f64,
}

/// Driver branches closed (true) or open between switch events: pullup, pulldown.
type Drive = (bool, bool);

/// Settled pad voltage and time constant in one driver state.
fn settle(drive: Drive, supply: f64, load: &Load) -> (f64, f64) {
    let branch = |resistor: f64, closed: bool| 1.0 / if closed { resistor + 2.0 * R_ON } else { resistor + R_ON + R_OFF };
    let (pullup, pulldown) = (branch(R_PULLUP, drive.0), branch(R_PULLDOWN, drive.1));
    let total = pullup + pulldown + 1.0 / R_LEAK + load.conductance;
    ((pullup * supply + load.conductance * load.volts) / total, (C_PAD + load.c) / total)
}

/// The pad voltage after a data edge, time zero at the start of the data ramp. The new branch
/// closes when the ramp takes its switch control past 0.55 V and the old branch opens when its
/// control falls under 0.45 V, so for a short time both conduct. The clamp diodes are left out.
pub struct HandEdge {
    /// (from, settled voltage, time constant) of each driver state
    steps: [(f64, f64, f64); 3],
    pub start: f64,
}

impl HandEdge {
    pub fn new(rising: bool, supply: f64, core: f64, edge: f64, load: &Load) -> HandEdge {
        let close = edge * SWITCH_ON / core;
        let open = edge * (core - SWITCH_OFF) / core;
        let state = |drive: Drive| settle(drive, supply, load);
        let (before, both, after) = (state((!rising, rising)), state((true, true)), state((rising, !rising)));
        HandEdge { steps: [(0.0, before.0, before.1), (close, both.0, both.1), (open, after.0, after.1)], start: before.0 }
    }

    pub fn end(&self) -> f64 {
        self.steps[2].1
    }

    /// Time constant after the old branch opens.
    pub fn tau(&self) -> f64 {
        self.steps[2].2
    }

    pub fn closes_at(&self) -> f64 {
        self.steps[1].0
    }

    /// Exponential towards each state's level from the voltage the last state left.
    pub fn at(&self, time: f64) -> f64 {
        let mut volts = self.start;
        for (index, &(from, level, tau)) in self.steps.iter().enumerate() {
            if time <= from {
                break;
            }
            let until = self.steps.get(index + 1).map_or(time, |next| next.0.min(time));
            volts = level + (volts - level) * (-(until - from) / tau).exp();
        }
        volts
    }

    /// Time where the edge passes a share of its swing, by bisection.
    pub fn crossing(&self, share: f64) -> f64 {
        let level = self.start + share * (self.end() - self.start);
        let rising = self.end() > self.start;
        let (mut low, mut high) = (0.0, self.steps[2].0 + 100.0 * self.tau());
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if (self.at(middle) < level) == rising {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    }
}
