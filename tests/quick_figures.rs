// Quick bench figures and limits

use wedge_ibis::extract::tables::Sweep;
use wedge_ibis::figures::{iv_error_pct, IV_FLOOR_AMPS, IV_LIMIT_PCT};
use wedge_ibis::pad::Corner;
use wedge_ibis::verify::{quick_figures, Figure, QuickRun};

// pulldown 10 mA, pullup -10 mA and a 5 mA clamp current, flat over -1 V to 2 V
const PULLDOWN: f64 = 10e-3;
const PULLUP: f64 = -10e-3;
const CLAMP: f64 = 5e-3;
const COUNT: usize = 31;

fn volts() -> Vec<f64> {
    (0..COUNT).map(|i| -1.0 + 0.1 * i as f64).collect()
}

fn index_of(volts: f64) -> usize {
    ((volts + 1.0) / 0.1).round() as usize
}

fn corner() -> Corner {
    Corner { column: "typ".into(), process: "tt".into(), res: "typ".into(), pad_supply: 1.0, core_supply: 1.2, temp: 25.0, nodeset: false }
}

/// A run with its driven and driver-off currents scaled at the given voltages.
fn run(pulldown: &[(f64, f64)], pullup: &[(f64, f64)], clamp: &[(f64, f64)]) -> QuickRun {
    let scale = |changes: &[(f64, f64)], index: usize| changes.iter().find(|(v, _)| index_of(*v) == index).map_or(1.0, |(_, factor)| *factor);
    let axis = volts();
    let off: Vec<f64> = (0..COUNT).map(|i| CLAMP * scale(clamp, i)).collect();
    let low = (0..COUNT).map(|i| off[i] + PULLDOWN * scale(pulldown, i)).collect();
    let high = (0..COUNT).map(|i| off[i] + PULLUP * scale(pullup, i)).collect();
    QuickRun {
        off: Sweep { volts: axis.clone(), amps: off },
        low: Sweep { volts: axis.clone(), amps: low },
        high: Sweep { volts: axis, amps: high },
        cpad: 1e-12,
    }
}

fn figure<'a>(figures: &'a [Figure], name: &str) -> &'a Figure {
    figures.iter().find(|figure| figure.name == name).unwrap()
}

/// Checks a figure's value and the voltage it names.
fn expect(playback: QuickRun, name: &str, value: f64, at: &str) {
    let figures = quick_figures(&corner(), 1.0, &run(&[], &[], &[]), &playback);
    let found = figure(&figures, name);
    println!("  {name} = {:.4} ({})", found.value, found.at);
    assert!((found.value - value).abs() < 1e-9, "{name} is {}, expected {value}", found.value);
    assert!(found.at.ends_with(&format!("at {at} V")), "{name} worst {}, expected at {at} V", found.at);
}

#[test]
fn iv_worst_first_or_last_voltage() {
    println!("iv_err_pct: the larger error wins whether it stands at the first or the last voltage");
    expect(run(&[(-1.0, 1.03), (2.0, 1.02)], &[], &[]), "iv_err_pct", 3.0, "-1.000");
    expect(run(&[(-1.0, 1.02), (2.0, 1.03)], &[], &[]), "iv_err_pct", 3.0, "2.000");
}

#[test]
fn iv_worst_pulldown_or_pullup() {
    println!("iv_err_pct: the larger of a pulldown and a pullup error wins in either order");
    expect(run(&[(0.3, 0.96)], &[(0.7, 1.02)], &[]), "iv_err_pct", 4.0, "0.300");
    expect(run(&[(0.3, 1.02)], &[(0.7, 0.96)], &[]), "iv_err_pct", 4.0, "0.700");
    expect(run(&[(0.7, 0.96)], &[(0.3, 1.02)], &[]), "iv_err_pct", 4.0, "0.700");
    expect(run(&[(0.7, 1.02)], &[(0.3, 0.96)], &[]), "iv_err_pct", 4.0, "0.300");
}

#[test]
fn clamp_worst_first_or_last_voltage() {
    println!("clamp_err_pct: the larger error wins whether it stands at the first or the last voltage");
    expect(run(&[], &[], &[(-1.0, 1.03), (2.0, 0.98)]), "clamp_err_pct", 3.0, "-1.000");
    expect(run(&[], &[], &[(-1.0, 0.98), (2.0, 1.03)]), "clamp_err_pct", 3.0, "2.000");
}

#[test]
fn iv_limit_edges() {
    println!("iv_error_pct: 5.01 % fails and 4.99 % passes, above and below zero");
    for reference in [1e-3, -1e-3, 20e-3] {
        let past = iv_error_pct(reference, reference * 1.0501);
        let inside = iv_error_pct(reference, reference * 1.0499);
        println!("  {reference:e} A: {past:.4} % and {inside:.4} %");
        assert!(past > IV_LIMIT_PCT && (past - 5.01).abs() < 1e-9);
        assert!(inside <= IV_LIMIT_PCT && (inside - 4.99).abs() < 1e-9);
    }

    // through the figure as well
    let past = quick_figures(&corner(), 1.0, &run(&[], &[], &[]), &run(&[(0.5, 1.0501)], &[], &[]));
    let inside = quick_figures(&corner(), 1.0, &run(&[], &[], &[]), &run(&[(0.5, 1.0499)], &[], &[]));
    assert!(figure(&past, "iv_err_pct").value > IV_LIMIT_PCT && figure(&inside, "iv_err_pct").value <= IV_LIMIT_PCT);
}

#[test]
fn iv_floor_edges() {
    println!("iv_error_pct: under 200 uA the limit is 10 uA, so 10.01 uA fails and 9.99 uA passes");
    for reference in [0.0, 2e-6, -50e-6, 150e-6] {
        let past = iv_error_pct(reference, reference + 10.01e-6);
        let inside = iv_error_pct(reference, reference - 9.99e-6);
        println!("  {reference:e} A: {past:.4} % and {inside:.4} %");
        assert!(past > IV_LIMIT_PCT && inside <= IV_LIMIT_PCT);
    }
    assert!((IV_FLOOR_AMPS - 10e-6).abs() < 1e-18);

    // 5 % of 300 uA is 15 uA, over the floor
    assert!(iv_error_pct(300e-6, 312e-6) <= IV_LIMIT_PCT);
}
