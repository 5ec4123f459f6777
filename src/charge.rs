// Pad charge over a triangle ramp

use crate::spice::output;
use anyhow::{bail, Result};
use std::path::Path;

/// Rate of the triangle, in V/s: 3.3 V in 1 us, at half of which the GPIO's C_comp moved by at
/// most 0.04 % (typ).
pub const RAMP_RATE: f64 = 3.3e6;
/// Largest time step of the triangle as a change of the pad voltage, the DC sweeps' 10 mV.
pub const RAMP_STEP_VOLTS: f64 = 0.01;
/// The table that a triangle run writes: time, V(pad), the pad current, then one current for
/// each sense source.
pub const RAMP_FILE: &str = "ramp.txt";
/// The table of the same triangle at half the rate, in the characterisation runs.
pub const HALF_FILE: &str = "ramp_half.txt";
/// Halving the rate must move the pad capacitance by less than this share.
pub const RATE_LIMIT_PCT: f64 = 0.2;
/// Largest miss of V(pad) at the start, turn and end of the triangle.
pub const RAMP_LEVEL_SLACK: f64 = 1e-3;

/// Time of the turn at VDD; the triangle ends at twice it.
pub fn ramp_turn(supply: f64) -> f64 {
    supply / RAMP_RATE
}

pub fn ramp_step() -> f64 {
    RAMP_STEP_VOLTS / RAMP_RATE
}

/// Charge of a current over its own time points, by the trapezoid rule.
pub fn trapezoid(times: &[f64], amps: &[f64]) -> f64 {
    times.windows(2).zip(amps.windows(2)).map(|(t, i)| 0.5 * (t[1] - t[0]) * (i[0] + i[1])).sum()
}

/// What a triangle run gave for each current: the charge that the rise and the fall move in
/// opposite directions, and the one they move alike (the DC current's).
#[derive(Debug, Clone)]
pub struct Swing {
    pub supply: f64,
    pub capacitive: Vec<f64>,
    pub direct: Vec<f64>,
}

impl Swing {
    /// Mean capacitance of one current over 0 V to VDD: its capacitive charge over VDD.
    pub fn capacitance(&self, current: usize) -> f64 {
        self.capacitive[current] / self.supply
    }

    /// The DC current's charge over one ramp as a share of the capacitive charge, current 0.
    pub fn direct_pct(&self) -> f64 {
        100.0 * self.direct[0] / self.capacitive[0]
    }
}

/// Charges of a triangle table with `currents` current columns after time and V(pad). The rise
/// less the fall is twice the capacitive charge, and a DC current that depends on the pad voltage
/// alone cancels.
pub fn swing(data: &output::Data, currents: usize, supply: f64, shown: &str) -> Result<Swing> {
    swing_at(data, currents, supply, RAMP_RATE, shown)
}

/// As swing, for a triangle at `rate`.
pub fn swing_at(data: &output::Data, currents: usize, supply: f64, rate: f64, shown: &str) -> Result<Swing> {
    let turn = supply / rate;
    let times = data.column(0);
    let volts = data.column(1);
    let count = times.len();
    if count < 10 {
        bail!("{shown}: {count} time points, too few for a triangle ramp");
    }
    if let Some(pair) = times.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("{shown}: time does not increase at {} s", pair[1]);
    }
    let slack = 1e-6 * turn;
    let at = times.iter().position(|&time| (time - turn).abs() <= slack);
    let Some(at) = at else { bail!("{shown}: no time point at the turn, {turn:e} s") };
    if times[0].abs() > slack || (times[count - 1] - 2.0 * turn).abs() > slack {
        bail!("{shown}: the triangle runs from {} s to {} s, not from 0 to {} s", times[0], times[count - 1], 2.0 * turn);
    }
    for (index, wanted) in [(0, 0.0), (at, supply), (count - 1, 0.0)] {
        if (volts[index] - wanted).abs() > RAMP_LEVEL_SLACK {
            bail!("{shown}: V(pad) is {} V at {} s, where the triangle is at {wanted} V", volts[index], times[index]);
        }
    }
    let (mut capacitive, mut direct) = (Vec::new(), Vec::new());
    for current in 0..currents {
        let amps = data.column(2 + current);
        let rise = trapezoid(&times[..=at], &amps[..=at]);
        let fall = trapezoid(&times[at..], &amps[at..]);
        capacitive.push(0.5 * (rise - fall));
        direct.push(0.5 * (rise + fall));
    }
    Ok(Swing { supply, capacitive, direct })
}

/// Reads a triangle run's table and its charges; the pad capacitance, current 0, must be above
/// zero.
pub fn read_swing(path: &Path, currents: usize, supply: f64) -> Result<Swing> {
    read_swing_at(path, currents, supply, RAMP_RATE)
}

/// As read_swing, for a triangle at `rate`.
pub fn read_swing_at(path: &Path, currents: usize, supply: f64, rate: f64) -> Result<Swing> {
    let shown = path.display().to_string();
    let data = output::read_data(path, 2 + currents)?;
    let found = swing_at(&data, currents, supply, rate, &shown)?;
    let capacitance = found.capacitance(0);
    if !(capacitance > 0.0) {
        bail!("{shown}: the pad's charge over the triangle gives {capacitance:e} F, not above zero");
    }
    Ok(found)
}

/// The change of the pad capacitance, in %, where the ramp runs at half the rate. It fails at
/// RATE_LIMIT_PCT or more, because the ramp is then too fast for the pad to follow.
pub fn check_rate(full: f64, half: f64, shown: &str) -> Result<f64> {
    let change = 100.0 * (half - full) / full;
    if !(change.abs() < RATE_LIMIT_PCT) {
        bail!("{shown}: at half the rate the pad's capacitance is {:.5} pF against {:.5} pF, {change:+.3} %, not under the {RATE_LIMIT_PCT} % limit", half * 1e12, full * 1e12);
    }
    Ok(change)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SUPPLY: f64 = 3.0;

    /// A triangle table: 1 pF beside a DC current of 2 uA/V plus 1 uA, and 0.25 pF alone, on time
    /// points that differ between the rise and the fall. The capacitor currents are what
    /// trapezoidal integration gives on those points, i = 2 C dV / dt less the last i.
    fn table(rise_points: usize, fall_points: usize) -> String {
        let turn = ramp_turn(SUPPLY);
        let mut times: Vec<f64> = (0..rise_points).map(|index| turn * (index as f64 / rise_points as f64).powi(2)).collect();
        times.extend((0..=fall_points).map(|index| turn + turn * index as f64 / fall_points as f64));
        let volts = |time: f64| if time <= turn { SUPPLY * time / turn } else { SUPPLY * (2.0 - time / turn) };
        let mut text = String::from("time v(pad) pad_current i(v.xdut.vsense_x)\n");
        let (mut pad, mut sense) = (0.0, 0.0);
        for (index, &time) in times.iter().enumerate() {
            if index > 0 {
                let slope = (volts(time) - volts(times[index - 1])) / (time - times[index - 1]);
                pad = 2.0 * 1e-12 * slope - pad;
                sense = 2.0 * 0.25e-12 * slope - sense;
            }
            let direct = 2e-6 * volts(time) + 1e-6;
            text.push_str(&format!("{time:.10e} {:.10e} {:.10e} {sense:.10e}\n", volts(time), pad + direct));
        }
        text
    }

    fn parsed(text: &str) -> output::Data {
        output::parse_data(text, "ramp.txt", 4).unwrap()
    }

    #[test]
    fn charge_of_a_capacitor_with_dc_current() {
        println!("triangle: 1 pF beside a DC current that rises with V gives 1 pF, on unequal time points up and down, and its DC share is the current's");
        for (rise, fall) in [(400, 90), (90, 400)] {
            let found = swing(&parsed(&table(rise, fall)), 2, SUPPLY, "ramp.txt").unwrap();
            let direct = (2e-6 * SUPPLY / 2.0 + 1e-6) * ramp_turn(SUPPLY);
            println!("  {rise} and {fall} points: {:.6} pF, {:.6} pF, DC {:.3} % of the capacitive charge", found.capacitance(0) * 1e12, found.capacitance(1) * 1e12, found.direct_pct());
            assert!((found.capacitance(0) - 1e-12).abs() < 1e-6 * 1e-12, "{found:?}");
            assert!((found.capacitance(1) - 0.25e-12).abs() < 1e-6 * 0.25e-12, "{found:?}");
            assert!((found.direct[0] - direct).abs() < 1e-6 * direct, "{found:?}");
        }
    }

    #[test]
    fn rate_check_limits() {
        println!("rate check: a change of 0.19 % either way passes, 0.21 % either way fails, and so does one that is not a number");
        for change in [0.19, -0.19] {
            let found = check_rate(1e-12, 1e-12 * (1.0 + change / 100.0), "ramp_half.txt").unwrap();
            println!("  {change:+} %: passes as {found:+.4} %");
            assert!((found - change).abs() < 1e-9);
        }
        for change in [0.21, -0.21] {
            let error = check_rate(1e-12, 1e-12 * (1.0 + change / 100.0), "ramp_half.txt").unwrap_err().to_string();
            println!("  {change:+} %: {error}");
            assert!(error.contains("ramp_half.txt") && error.contains("0.2 % limit"), "{error}");
        }
        assert!(check_rate(1e-12, f64::NAN, "ramp_half.txt").is_err());
    }

    #[test]
    fn half_rate_table_turns_later() {
        println!("triangle at half the rate: read at that rate it gives 1 pF, read at the full rate it has no turn point");
        let turn = ramp_turn(SUPPLY);
        let text: String = table(60, 60)
            .lines()
            .enumerate()
            .map(|(index, line)| {
                if index == 0 {
                    return format!("{line}\n");
                }
                let mut words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
                let time: f64 = words[0].parse().unwrap();
                words[0] = format!("{:.10e}", 2.0 * time);
                for word in words.iter_mut().skip(2) {
                    *word = format!("{:.10e}", word.parse::<f64>().unwrap() / 2.0);
                }
                format!("{}\n", words.join(" "))
            })
            .collect();
        let found = swing_at(&parsed(&text), 2, SUPPLY, RAMP_RATE / 2.0, "ramp_half.txt").unwrap();
        println!("  {:.6} pF, turn {:e} s", found.capacitance(1) * 1e12, 2.0 * turn);
        assert!((found.capacitance(1) - 0.25e-12).abs() < 1e-6 * 0.25e-12);
        assert!(swing(&parsed(&text), 2, SUPPLY, "ramp_half.txt").is_err());
    }

    #[test]
    fn trapezoid_by_hand() {
        println!("trapezoid: 0, 1, 1 A at 0, 1, 3 s is 2.5 C");
        assert!((trapezoid(&[0.0, 1.0, 3.0], &[0.0, 1.0, 1.0]) - 2.5).abs() < 1e-15);
    }

    #[test]
    fn garbled_triangles_fail() {
        println!("triangle: a table without the turn point, one that stops early, one that turns short of VDD, and a short one each fail");
        let good = table(50, 50);
        let turn = ramp_turn(SUPPLY);
        let without_turn: String = good.lines().filter(|line| !line.starts_with(&format!("{turn:.10e}"))).map(|line| format!("{line}\n")).collect();
        let early: String = good.lines().take(80).map(|line| format!("{line}\n")).collect();
        let short = good.replace(&format!("{turn:.10e} {SUPPLY:.10e}"), &format!("{turn:.10e} {:.10e}", SUPPLY - 0.01));
        let few: String = good.lines().take(5).map(|line| format!("{line}\n")).collect();
        for (label, text, wanted) in [("no turn", without_turn, "no time point at the turn"), ("early end", early, "not from 0 to"), ("short of VDD", short, "where the triangle is at 3 V"), ("five points", few, "too few")] {
            let error = swing(&parsed(&text), 2, SUPPLY, "ramp.txt").unwrap_err().to_string();
            println!("  {label}: {error}");
            assert!(error.contains(wanted), "{error}");
        }
    }

    #[test]
    fn missing_garbled_or_chargeless_files_fail() {
        println!("read_swing: a missing file, a garbled line and a pad charge of zero or below each fail, naming the file");
        let folder = std::env::temp_dir().join(format!("wedge_charge_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(RAMP_FILE);
        let error = format!("{:#}", read_swing(&path, 2, SUPPLY).unwrap_err());
        println!("  missing: {error}");
        assert!(error.contains(&path.display().to_string()), "{error}");

        let good = table(50, 50);
        let garbled = good.replacen("e-", "e-x", 40);
        std::fs::write(&path, garbled).unwrap();
        let error = format!("{:#}", read_swing(&path, 2, SUPPLY).unwrap_err());
        println!("  garbled: {error}");
        assert!(error.contains(&path.display().to_string()) && error.contains("cannot read"), "{error}");

        // no pad current, and one that flows out on the rise and in on the fall
        for (label, rising, falling) in [("zero", 0.0, 0.0), ("negative", -1e-6, 1e-6)] {
            let mut text = String::from("time v(pad) pad_current i(v.xdut.vsense_x)\n");
            for line in good.lines().skip(1) {
                let values: Vec<f64> = line.split_whitespace().map(|word| word.parse().unwrap()).collect();
                let pad = if values[0] <= ramp_turn(SUPPLY) { rising } else { falling };
                text.push_str(&format!("{:.10e} {:.10e} {pad:.10e} {:.10e}\n", values[0], values[1], values[3]));
            }
            std::fs::write(&path, text).unwrap();
            let error = format!("{:#}", read_swing(&path, 2, SUPPLY).unwrap_err());
            println!("  {label}: {error}");
            assert!(error.contains(&path.display().to_string()) && error.contains("not above zero"), "{error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
