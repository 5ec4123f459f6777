// Quick bench: DC sweeps, a triangle ramp and one pair of edges

use super::{Figure, MISS};
use crate::extract::tables::Sweep;
use crate::charge;
use crate::figures::{iv_error_pct, relative_error_pct, worst};
use crate::pad::{Corner, Load, Pad};
use crate::simulate::{self, SWEEP_STEP};
use crate::spice::{self, output};
use anyhow::{anyhow, Result};
use minijinja::context;
use std::path::Path;

pub const PAD_DECK: &str = include_str!("../../decks/quick_pad.sp");
pub const PLAY_DECK: &str = include_str!("../../decks/quick_play.sp");
/// Resistance of an open switch in the benches: 7 V across it passes 7 pA.
pub const R_OPEN: f64 = 1e12;

/// The quick bench's voltages lie halfway between the sweep points of the tables.
pub fn quick_range(pad: &Pad) -> (f64, f64) {
    let (start, stop) = simulate::sweep_range(pad);
    (start + SWEEP_STEP / 2.0, stop - SWEEP_STEP / 2.0)
}

/// What the transistor and playback quick decks share: the load behind its switch, the split
/// sweeps and the triangle ramp of C_comp.
fn quick_context(pad: &Pad, load: &Load, corner: &Corner) -> minijinja::Value {
    let (start, stop) = quick_range(pad);
    let (turn, next) = output::split_points(start, SWEEP_STEP);
    context! {
        load => super::load_lines(load, "load_in", "verify", corner.pad_supply, &|_| String::new()),
        r_short => simulate::R_SHORT, r_open => R_OPEN,
        sweep_start => start, sweep_stop => stop, sweep_step => SWEEP_STEP, sweep_turn => turn, sweep_next => next,
        pad_supply => corner.pad_supply, ramp_turn => charge::ramp_turn(corner.pad_supply),
        ramp_stop => 2.0 * charge::ramp_turn(corner.pad_supply), ramp_step => charge::ramp_step(), ramp_file => charge::RAMP_FILE,
    }
}

/// The transistor deck of one driver state, on top of what both benches' decks share.
pub(super) fn pad_deck(pad: &Pad, corner: &Corner, common: minijinja::Value, load: &Load, dut: minijinja::Value) -> Result<String> {
    spice::render(PAD_DECK, context! { ..common, ..dut, ..quick_context(pad, load, corner) })
}

pub(super) fn play_deck(pad: &Pad, corner: &Corner, common: minijinja::Value, load: &Load) -> Result<String> {
    spice::render(PLAY_DECK, context! { ..common, ..quick_context(pad, load, corner) })
}

pub(super) fn quick_load(pad: &Pad) -> Result<&Load> {
    pad.verify_loads.iter().find(|load| load.quick).ok_or_else(|| anyhow!("{} has no verify_load with quick = true", pad.file.display()))
}

/// What one quick-bench run gave.
pub struct QuickRun {
    pub off: Sweep,
    pub low: Sweep,
    pub high: Sweep,
    /// The driver-off pad's mean capacitance over 0 V to VDD, from the charge of its ramp.
    pub cpad: f64,
}

pub fn read_quick(folder: &Path, start: f64, stop: f64, supply: f64) -> Result<QuickRun> {
    read_quick_parts([folder; 3], start, stop, supply)
}

/// A quick-bench run whose driver-off (with the ramp), low and high sweeps lie in three folders.
pub fn read_quick_parts(folders: [&Path; 3], start: f64, stop: f64, supply: f64) -> Result<QuickRun> {
    let sweep = |folder: &Path, stem: &str| -> Result<Sweep> {
        let (volts, amps) = output::read_split_sweep(folder, stem, start, stop, SWEEP_STEP)?;
        Ok(Sweep { volts, amps })
    };
    let cpad = pad_capacitance(folders[0], supply)?;
    Ok(QuickRun { off: sweep(folders[0], "off")?, low: sweep(folders[1], "low")?, high: sweep(folders[2], "high")?, cpad })
}

/// The pad's mean capacitance from the charge of the ramp in a run folder. A charge at or below
/// zero means that the ramp measured nothing, and two such runs would agree, so it is an error.
pub fn pad_capacitance(folder: &Path, supply: f64) -> Result<f64> {
    Ok(charge::read_swing(&folder.join(charge::RAMP_FILE), 1, supply)?.capacitance(0))
}

fn worst_over(name: &'static str, volts: &[f64], errors: &[f64], what: &str) -> Figure {
    match worst(errors) {
        Some((index, value)) => Figure { name, value, at: format!("{what} at {:.3} V", volts[index]) },
        None => Figure { name, value: MISS, at: format!("{what}: no voltage to compare") },
    }
}

/// iv_err_pct, clamp_err_pct and ccomp_err_pct of one column.
pub fn quick_figures(corner: &Corner, most: f64, transistor: &QuickRun, playback: &QuickRun) -> Vec<Figure> {
    let supply = corner.pad_supply;
    let volts = &transistor.off.volts;
    let inside = |v: f64, low: f64, high: f64| v >= low - 1e-9 && v <= high + 1e-9;

    // pulldown over the ground-referenced axis, pullup over VDD - Vpad
    let mut iv_volts = Vec::new();
    let mut iv_errors = Vec::new();
    for (index, &v) in volts.iter().enumerate() {
        if inside(v, -most, 2.0 * most) {
            let reference = transistor.low.amps[index] - transistor.off.amps[index];
            let value = playback.low.amps[index] - playback.off.amps[index];
            iv_volts.push(v);
            iv_errors.push(iv_error_pct(reference, value));
        }
        if inside(supply - v, -most, 2.0 * most) {
            let reference = transistor.high.amps[index] - transistor.off.amps[index];
            let value = playback.high.amps[index] - playback.off.amps[index];
            iv_volts.push(v);
            iv_errors.push(iv_error_pct(reference, value));
        }
    }

    // driver off where both clamp tables are defined
    let mut clamp_volts = Vec::new();
    let mut clamp_errors = Vec::new();
    for (index, &v) in volts.iter().enumerate() {
        if inside(v, -most, 2.0 * most) && inside(supply - v, -most, 2.0 * most) {
            clamp_volts.push(v);
            clamp_errors.push(iv_error_pct(transistor.off.amps[index], playback.off.amps[index]));
        }
    }

    let (reference, value) = (transistor.cpad, playback.cpad);
    vec![
        worst_over("iv_err_pct", &iv_volts, &iv_errors, "pullup or pulldown"),
        worst_over("clamp_err_pct", &clamp_volts, &clamp_errors, "driver off"),
        Figure {
            name: "ccomp_err_pct",
            value: relative_error_pct(reference, value),
            at: format!("transistor {:.4} pF, playback {:.4} pF over the swing", reference * 1e12, value * 1e12),
        },
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(off: f64, low: f64, high: f64, c: f64) -> QuickRun {
        let volts: Vec<f64> = (0..=20).map(|i| -1.0 + i as f64 * 0.2).collect();
        let sweep = |scale: f64| Sweep { volts: volts.clone(), amps: volts.iter().map(|v| scale * v).collect() };
        QuickRun { off: sweep(off), low: sweep(low), high: sweep(high), cpad: c }
    }

    fn corner() -> Corner {
        Corner { column: "typ".into(), process: "tt".into(), res: "typ".into(), pad_supply: 1.0, core_supply: 1.0, temp: 25.0, nodeset: false }
    }

    #[test]
    fn figures_of_equal_runs_are_zero() {
        println!("equal transistor and playback runs give zero figures");
        let figures = quick_figures(&corner(), 1.0, &run(1e-3, 3e-3, -2e-3, 1e-12), &run(1e-3, 3e-3, -2e-3, 1e-12));
        assert!(figures.iter().all(|figure| figure.value < 1e-9), "{figures:?}");
    }

    #[test]
    fn factor_of_two_is_caught() {
        println!("a pulldown, clamp or C_comp off by a factor of 2 fails its figure");
        let reference = run(1e-3, 3e-3, -2e-3, 1e-12);
        let figures = quick_figures(&corner(), 1.0, &reference, &run(1e-3, 5e-3, -2e-3, 1e-12));
        assert!(figures[0].value > 90.0 && figures[1].value < 1e-9);
        let figures = quick_figures(&corner(), 1.0, &reference, &run(2e-3, 4e-3, -1e-3, 1e-12));
        assert!(figures[1].value > 90.0);
        let figures = quick_figures(&corner(), 1.0, &reference, &run(1e-3, 3e-3, -2e-3, 2e-12));
        assert!((figures[2].value - 100.0).abs() < 1e-9);
    }

    /// A ramp table of `scale` pF, its currents as trapezoidal integration gives them.
    fn ramp_table(supply: f64, scale: f64) -> String {
        let turn = charge::ramp_turn(supply);
        let volts = |time: f64| if time <= turn { supply * time / turn } else { supply * (2.0 - time / turn) };
        let mut text = String::from("time v(pad) pad_current\n");
        let mut current = 0.0;
        for index in 0..=100 {
            let time = 2.0 * turn * index as f64 / 100.0;
            if index > 0 {
                let before = 2.0 * turn * (index - 1) as f64 / 100.0;
                current = 2.0 * scale * 1e-12 * (volts(time) - volts(before)) / (time - before) - current;
            }
            text.push_str(&format!("{time:.10e} {:.10e} {current:.10e}\n", volts(time)));
        }
        text
    }

    #[test]
    fn pad_capacitance_above_zero() {
        println!("quick bench: a ramp charge of 1 pF passes, one at or below zero or a missing ramp fails, naming the ramp table");
        let folder = std::env::temp_dir().join(format!("wedge_quick_ramp_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(charge::RAMP_FILE);
        std::fs::write(&path, ramp_table(3.3, 1.0)).unwrap();
        let found = pad_capacitance(&folder, 3.3).unwrap();
        println!("  1 pF: {:.6} pF", found * 1e12);
        assert!((found - 1e-12).abs() < 1e-3 * 1e-12);
        for bad in [0.0, -0.1] {
            std::fs::write(&path, ramp_table(3.3, bad)).unwrap();
            let error = format!("{:#}", pad_capacitance(&folder, 3.3).unwrap_err());
            println!("  {bad} pF: {error}");
            assert!(error.contains(&path.display().to_string()) && error.contains("not above zero"), "{error}");
        }
        std::fs::remove_file(&path).unwrap();
        let error = format!("{:#}", pad_capacitance(&folder, 3.3).unwrap_err());
        println!("  missing: {error}");
        assert!(error.contains(&path.display().to_string()), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
