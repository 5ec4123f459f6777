// Gate-state playback on a driver with known couplings

mod common;

use common::synthetic::{bump, central, cosine, driver, file_of, kept, play_loads, rk4, run, six_fixtures, swing, waveform, Load, C_COMP, KEEP, SPAN, STEP, SUPPLY};
use std::fmt::Write;
use std::path::Path;
use wedge_ibis::ibis::{Model, Waveform};
use wedge_ibis::playback::{self, columns_fit, gate_fit, held, switching_of, Leftover, Method, Shape, Switching, GATE_TAU, SLOPE_SHARE, SLOPE_SPAN};

const FIRST: f64 = 0.5e-9;
const HALF: f64 = 4.5e-9;
const STOP: f64 = 9.5e-9;
const NODES_GATE: Method = Method { surface: false, slope: false, gate: true };

/// Peak couplings in scale per volt of gate state: the pullup's negative, the pulldown's
/// positive, so that both slow the pad.
const PULLUP_PEAK: f64 = -1.5;
const PULLDOWN_PEAK: f64 = 2.5;
const SLOWING: [f64; 2] = [PULLUP_PEAK, PULLDOWN_PEAK];
const UNCOUPLED: [f64; 2] = [0.0, 0.0];

/// Ku, Kd and the two couplings after an edge: a 1 ns cosine from 0.5 ns, the pullup's coupling
/// a bump from 0.3 ns to 1.9 ns and the pulldown's from 0.2 ns to 2.0 ns. The bumps outlast the
/// cosine because the pad lags Ku and Kd.
fn known(time: f64, rising: bool, peaks: [f64; 2]) -> [f64; 4] {
    let up = cosine(time);
    let (pullup, pulldown) = (peaks[0] * bump(time, 0.3e-9, 1.9e-9), peaks[1] * bump(time, 0.2e-9, 2.0e-9));
    if rising {
        [up, 1.0 - up, pullup, pulldown]
    } else {
        [1.0 - up, up, pullup, pulldown]
    }
}

/// The known values over the bench pattern: a rising edge at FIRST, a falling one HALF later.
fn pattern(time: f64) -> [f64; 4] {
    if time < FIRST {
        [0.0, 1.0, 0.0, 0.0]
    } else if time < FIRST + HALF {
        known(time - FIRST, true, SLOWING)
    } else {
        known(time - FIRST - HALF, false, SLOWING)
    }
}

/// Pad voltage and gate state into a fixture by RK4 on a 1 ps step from the settled start. The
/// lag of the pad voltage is the second state, and the pin takes (Ku + bu g) Ipu + (Kd + bd g) Ipd
/// with g the pad voltage less its lag.
fn integrate(model: &Model, fixture: &Load, drive: impl Fn(f64) -> [f64; 4], steps: usize) -> (Vec<f64>, Vec<f64>) {
    let [ku, kd, _, _] = drive(0.0);
    let start = model.dc_level(0, ku, kd, fixture.ohms, fixture.volts);
    let rate = |time: f64, state: [f64; 2]| {
        let [ku, kd, pullup, pulldown] = drive(time);
        let gate = state[0] - state[1];
        let pin = model.pin_current(0, state[0], ku + pullup * gate, kd + pulldown * gate);
        [((fixture.volts - state[0]) / fixture.ohms - pin) / C_COMP, gate / GATE_TAU]
    };
    rk4(rate, [start, start], steps).into_iter().map(|[pad, lag]| (pad, pad - lag)).unzip()
}

/// One edge into a fixture, every KEEP-th step kept, and the RK4 gate state at the kept steps.
fn edge_into(model: &Model, fixture: &Load, rising: bool, peaks: [f64; 2]) -> (Waveform, Vec<f64>) {
    let (volts, gates) = integrate(model, fixture, |time| known(time, rising, peaks), (SPAN / STEP).round() as usize);
    let (times, volts) = kept(&volts);
    (waveform(rising, fixture, times, volts), kept(&gates).1)
}

/// The driver with a waveform of each edge into each fixture, and the RK4 gate state of each.
fn driver_into(fixtures: &[Load], peaks: [f64; 2]) -> (Model, Vec<Vec<f64>>) {
    let mut model = driver("gated");
    let mut gates = Vec::new();
    for rising in [true, false] {
        for fixture in fixtures {
            let (wave, gate) = edge_into(&model, fixture, rising, peaks);
            model.waveforms.push(wave);
            gates.push(gate);
        }
    }
    (model, gates)
}

fn dot(a: &[f64], b: &[f64]) -> f64 {
    a.iter().zip(b).map(|(x, y)| x * y).sum()
}

/// The part of `free` outside the span of `columns`, by Gram-Schmidt.
fn outside(columns: &[Vec<f64>], free: &[f64]) -> Vec<f64> {
    let mut basis: Vec<Vec<f64>> = Vec::new();
    for column in columns {
        let mut unit = column.clone();
        for base in &basis {
            let along = dot(&unit, base);
            unit.iter_mut().zip(base).for_each(|(value, b)| *value -= along * b);
        }
        let length = dot(&unit, &unit).sqrt();
        basis.push(unit.iter().map(|value| value / length).collect());
    }
    let mut part = free.to_vec();
    for base in &basis {
        let along = dot(&part, base);
        part.iter_mut().zip(base).for_each(|(value, b)| *value -= along * b);
    }
    part
}

/// A new column with `share` of its squared length outside `columns`: `inside` (a sum of them)
/// plus a weighted part of `free` orthogonal to them.
fn column_with_share(columns: &[Vec<f64>], inside: &[f64], free: &[f64], share: f64) -> Vec<f64> {
    let normal = outside(columns, free);
    let weight = (share / (1.0 - share) * dot(inside, inside) / dot(&normal, &normal)).sqrt();
    inside.iter().zip(&normal).map(|(a, n)| a + weight * n).collect()
}

fn rows_of<const N: usize>(columns: &[Vec<f64>]) -> Vec<[f64; N]> {
    (0..columns[0].len()).map(|row| std::array::from_fn(|column| columns[column][row])).collect()
}

fn targets_of<const N: usize>(rows: &[[f64; N]], answer: [f64; N]) -> Vec<f64> {
    rows.iter().map(|row| dot(row, &answer)).collect()
}

fn close<const N: usize>(found: [f64; N], hand: [f64; N], within: f64) -> bool {
    found.iter().zip(hand).all(|(a, b)| (a - b).abs() <= within)
}

#[test]
fn columns_fit_limits() {
    println!("columns_fit: hand-checked exact answers on 3 and 4 columns and a least-squares one, a later column 0.9 and 1.1 SLOPE_SPAN outside the earlier ones gives None and Some, proportional Ku and Kd columns and a Kd column 0.9e-12 and 1.1e-12 outside Ku give None, None, Some");

    // solve hand-checked cases
    let three = [[2.0, 1.0, 0.0], [1.0, -1.0, 1.0], [0.0, 1.0, 3.0]];
    let found = columns_fit(&three, &[-0.5, 4.0, 4.5], SLOPE_SPAN).unwrap();
    println!("  3 columns: {found:?} (hand 0.5, -1.5, 2.0)");
    assert!(close(found, [0.5, -1.5, 2.0], 1e-12));
    let four = [[1.0, 1.0, 0.0, 0.0], [1.0, -1.0, 1.0, 0.0], [0.0, 2.0, 1.0, 1.0], [1.0, 0.0, 0.0, -2.0]];
    let found = columns_fit(&four, &[3.0, -2.0, 3.5, 0.0], SLOPE_SPAN).unwrap();
    println!("  4 columns: {found:?} (hand 1.0, 2.0, -1.0, 0.5)");
    assert!(close(found, [1.0, 2.0, -1.0, 0.5], 1e-12));
    let least = [[1.0, 0.0, 0.0, 0.0], [0.0, 1.0, 0.0, 0.0], [0.0, 0.0, 1.0, 0.0], [0.0, 0.0, 0.0, 1.0], [0.0, 0.0, 0.0, 1.0]];
    let found = columns_fit(&least, &[1.5, -0.5, 2.0, 3.0, 4.0], SLOPE_SPAN).unwrap();
    println!("  4 columns, last two rows 3 and 4 on one column: {found:?} (hand 1.5, -0.5, 2.0, 3.5)");
    assert!(close(found, [1.5, -0.5, 2.0, 3.5], 1e-12));

    // place the third and then the fourth column just inside and just past the span limit
    let a = vec![-1.2, -0.4, -2.0, -0.9, -1.6];
    let b = vec![0.3, 1.1, 0.2, 0.8, 0.5];
    let c = vec![0.7, -0.2, 0.4, 1.3, -0.6];
    let free = vec![0.25, -1.0, 0.5, 0.75, 1.5];
    let mut failed = Vec::new();
    for share in [0.9 * SLOPE_SPAN, 1.1 * SLOPE_SPAN] {
        let inside: Vec<f64> = a.iter().zip(&b).map(|(x, y)| 0.6 * x - 1.4 * y).collect();
        let late = column_with_share(&[a.clone(), b.clone()], &inside, &free, share);
        let rows: Vec<[f64; 3]> = rows_of(&[a.clone(), b.clone(), late]);
        let answer = [0.35, 0.8, -1.7];
        let found = columns_fit(&rows, &targets_of(&rows, answer), SLOPE_SPAN);
        println!("  third column {:.3} % outside: {found:?}", 100.0 * share);
        if found.is_some() != (share > SLOPE_SPAN) || found.is_some_and(|fit| !close(fit, answer, 1e-9)) {
            failed.push(format!("third column at {share}"));
        }

        let inside: Vec<f64> = (0..a.len()).map(|row| 0.5 * a[row] + 0.9 * b[row] - 0.3 * c[row]).collect();
        let late = column_with_share(&[a.clone(), b.clone(), c.clone()], &inside, &free, share);
        let rows: Vec<[f64; 4]> = rows_of(&[a.clone(), b.clone(), c.clone(), late]);
        let answer = [0.35, 0.8, -1.7, 2.2];
        let found = columns_fit(&rows, &targets_of(&rows, answer), SLOPE_SPAN);
        println!("  fourth column {:.3} % outside: {found:?}", 100.0 * share);
        if found.is_some() != (share > SLOPE_SPAN) || found.is_some_and(|fit| !close(fit, answer, 1e-9)) {
            failed.push(format!("fourth column at {share}"));
        }
    }

    // make Kd proportional to Ku, then barely apart from it
    let proportional: Vec<[f64; 4]> = rows_of(&[a.clone(), a.iter().map(|x| -0.4 * x).collect(), c.clone(), free.clone()]);
    let found = columns_fit(&proportional, &targets_of(&proportional, [1.0, 0.5, 0.2, 0.1]), SLOPE_SPAN);
    println!("  Kd column -0.4 times the Ku column: {found:?}");
    if found.is_some() {
        failed.push("proportional Ku and Kd".to_string());
    }
    for (share, fitted) in [(0.9e-12, false), (1.1e-12, true)] {
        let inside: Vec<f64> = a.iter().map(|x| -0.4 * x).collect();
        let kd = column_with_share(std::slice::from_ref(&a), &inside, &b, share);
        let rows: Vec<[f64; 2]> = rows_of(&[a.clone(), kd]);
        let found = columns_fit(&rows, &targets_of(&rows, [1.0, 0.5]), SLOPE_SPAN);
        println!("  Kd column {share:.1e} of its squared length outside Ku: {}", if found.is_some() { "Some" } else { "None" });
        if found.is_some() != fitted {
            failed.push(format!("Kd column at {share:e}"));
        }
    }
    assert!(failed.is_empty(), "{failed:?}");
}

/// Rows of four fixtures whose pullup, pulldown and two coupling columns are orthogonal.
fn orthogonal_rows() -> Vec<[f64; 4]> {
    vec![[-2.0, 0.0, 0.0, 0.0], [0.0, 1.5, 0.0, 0.0], [0.0, 0.0, -0.6, 0.0], [0.0, 0.0, 0.0, 0.4]]
}

fn describe_fit(fit: Option<(f64, f64, [f64; 2])>) -> String {
    match fit {
        Some((ku, kd, [pullup, pulldown])) => format!("Ku {ku:.6}, Kd {kd:.6}, bu {pullup:.6}, bd {pulldown:.6}"),
        None => "None".to_string(),
    }
}

#[test]
fn gate_fit_keeps_the_slowing_sign() {
    println!("gate_fit on four orthogonal fixture rows: both couplings right kept, bu > 0 dropped, bd < 0 dropped, both wrong gives None; couplings of 1e-6 either side of zero; with the 4-column fit refused, the single coupling of less residual is kept, each way round; on a driver whose couplings both speed the pad, switching_of keeps no coupling and plays the Ku, Kd pair of the nodes solve");
    let rows = orthogonal_rows();
    let (ku, kd) = (0.3, 0.75);
    let mut failed = Vec::new();

    // fit exact targets of chosen signs
    let cases = [
        ("both right", [-0.7, 0.9], Some([-0.7, 0.9])),
        ("bu > 0 only", [0.3, 0.9], Some([0.0, 0.9])),
        ("bd < 0 only", [-0.7, -0.2], Some([-0.7, 0.0])),
        ("both wrong", [0.3, -0.2], None),
        ("bu 1e-6 below zero", [-1e-6, 0.9], Some([-1e-6, 0.9])),
        ("bu 1e-6 above zero", [1e-6, 0.9], Some([0.0, 0.9])),
        ("bd 1e-6 below zero", [-0.7, -1e-6], Some([-0.7, 0.0])),
    ];
    for (what, [pullup, pulldown], expected) in cases {
        let targets = targets_of(&rows, [ku, kd, pullup, pulldown]);
        let found = gate_fit(&rows, &targets);
        println!("  {what:<20} given bu {pullup}, bd {pulldown}: {}", describe_fit(found));
        let ok = match (found, expected) {
            (Some((fit_ku, fit_kd, couplings)), Some(hand)) => close([fit_ku, fit_kd, couplings[0], couplings[1]], [ku, kd, hand[0], hand[1]], 1e-12),
            (None, None) => true,
            _ => false,
        };
        if !ok {
            failed.push(what);
        }
    }

    // refuse the 4-column fit, then let each single coupling win in turn
    let epsilon = 0.05;
    let near = vec![[-2.0, 0.0, 0.0, 0.0], [0.0, 1.5, 0.0, 0.0], [0.0, 0.0, -1.0, 1.0], [0.0, 0.0, 0.0, epsilon]];
    let (along, across) = (1.0, 0.2);
    for (what, off) in [("bu of less residual", -across), ("bd of less residual", across)] {
        let targets = vec![-2.0 * ku, 1.5 * kd, along, off];
        let alone_pullup = (-along, off * off);
        let fitted_pulldown = (along + epsilon * off) / (1.0 + epsilon * epsilon);
        let alone_pulldown = (fitted_pulldown, along * along + off * off - (along + epsilon * off).powi(2) / (1.0 + epsilon * epsilon));
        let hand = if alone_pullup.1 < alone_pulldown.1 { [alone_pullup.0, 0.0] } else { [0.0, alone_pulldown.0] };
        let found = gate_fit(&near, &targets);
        println!("  {what}: residual with bu alone {:.5} (bu {:.5}), with bd alone {:.5} (bd {:.5}), 4-column fit {:?}; gate_fit {}", alone_pullup.1, alone_pullup.0, alone_pulldown.1, alone_pulldown.0, columns_fit(&near, &targets, SLOPE_SPAN), describe_fit(found));
        let wanted = if off < 0.0 { hand[1] == 0.0 } else { hand[0] == 0.0 };
        if !wanted || !found.is_some_and(|(fit_ku, fit_kd, couplings)| close([fit_ku, fit_kd, couplings[0], couplings[1]], [ku, kd, hand[0], hand[1]], 1e-12)) {
            failed.push(what);
        }
    }

    // solve a driver whose couplings both speed the pad, against the pair fit alone
    let (speeding, _) = driver_into(&six_fixtures(), [-PULLUP_PEAK, -PULLDOWN_PEAK]);
    let shape = playback::shape(&speeding, 0, NODES_GATE);
    for rising in [true, false] {
        let waves: Vec<&Waveform> = speeding.waveforms.iter().filter(|wave| wave.rising == rising).collect();
        let solved = switching_of(&speeding, &waves, 0, &shape).unwrap();
        let (pullup, pulldown) = (&solved.leftover[shape.count() - 2], &solved.leftover[shape.count() - 1]);
        let fastest: Vec<f64> = (0..solved.times.len()).map(|index| waves.iter().map(|wave| central(wave, &solved.times, index).abs()).fold(0.0, f64::max)).collect();
        let peak = fastest.iter().copied().fold(0.0, f64::max);
        let moving = fastest.iter().filter(|&&value| value >= SLOPE_SHARE * peak).count();
        let kept_pullup = pullup.iter().filter(|&&value| value != 0.0).count();
        let kept_pulldown = pulldown.iter().filter(|&&value| value != 0.0).count();
        let pair = switching_of(&speeding, &waves, 0, &playback::shape(&speeding, 0, Method::NODES)).unwrap();
        let apart = solved.ku.iter().zip(&pair.ku).chain(solved.kd.iter().zip(&pair.kd)).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
        println!("  driver with bu, bd peaks of +1.5 and -2.5 per volt, {}: {moving} moving times, bu kept at {kept_pullup}, bd kept at {kept_pulldown}, Ku and Kd off the nodes solve's pair by up to {apart:.1e}", if rising { "rising" } else { "falling" });
        if kept_pullup + kept_pulldown > 0 || apart > 1e-12 {
            failed.push(if rising { "speeding driver, rising" } else { "speeding driver, falling" });
        }
    }
    assert!(failed.is_empty(), "{failed:?}");
}

/// Largest absolute value.
fn largest(values: &[f64]) -> f64 {
    values.iter().fold(0.0f64, |most, value| most.max(value.abs()))
}

/// 20 % to 80 % time of a waveform on its own end values.
fn edge_time(wave: &Waveform) -> f64 {
    let volts = &wave.volts[0];
    let (first, last) = (volts[0], volts[volts.len() - 1]);
    let crossing = |share: f64| {
        let level = first + share * (last - first);
        let index = (1..volts.len()).find(|&index| (volts[index] - level) * (last - first) >= 0.0).unwrap();
        let (t0, t1) = (wave.times[index - 1], wave.times[index]);
        t0 + (t1 - t0) * (level - volts[index - 1]) / (volts[index] - volts[index - 1])
    };
    crossing(0.8) - crossing(0.2)
}

#[test]
fn gate_coupling_is_recovered() {
    println!("nodes+gate solve over six fixtures of a driver with pullup and pulldown couplings peaking at -1.5 and 2.5 per volt: bu, bd within 5 % and Ku, Kd within 0.01 where the fastest slope is above half its peak, both fitted from the first time at SLOPE_SHARE of it and zero before; no coupling gives couplings under 0.02 per volt");
    let fixtures = six_fixtures();
    let (coupled, coupled_gates) = driver_into(&fixtures, SLOWING);
    let (plain, _) = driver_into(&fixtures, UNCOUPLED);

    // show how much the couplings change the edges
    for (index, (with, without)) in coupled.waveforms.iter().zip(&plain.waveforms).enumerate() {
        let swing = (without.volts[0][without.volts[0].len() - 1] - without.volts[0][0]).abs();
        let moved = with.volts[0].iter().zip(&without.volts[0]).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
        let edge = if with.rising { "rising" } else { "falling" };
        println!("  coupling moves the {edge} edge into {} by up to {:.2} % of its swing, 20-80 % time {:.1} ps against {:.1} ps", fixtures[index % fixtures.len()].describe(), 100.0 * moved / swing, edge_time(with) * 1e12, edge_time(without) * 1e12);
    }

    let mut failed = Vec::new();
    for (model, is_coupled) in [(&coupled, true), (&plain, false)] {
        let shape = playback::shape(model, 0, NODES_GATE);
        assert!(shape.gate && !shape.slope);
        assert_eq!(shape.count(), playback::leftover_nodes(model, 0).len() + 2);
        for rising in [true, false] {
            let edge = if rising { "rising" } else { "falling" };
            let waves: Vec<&Waveform> = model.waveforms.iter().filter(|wave| wave.rising == rising).collect();
            let solved = switching_of(model, &waves, 0, &shape).unwrap();
            let (pullup, pulldown) = (&solved.leftover[shape.count() - 2], &solved.leftover[shape.count() - 1]);
            let fastest: Vec<f64> = (0..solved.times.len()).map(|index| waves.iter().map(|wave| central(wave, &solved.times, index).abs()).fold(0.0, f64::max)).collect();
            let peak = fastest.iter().copied().fold(0.0, f64::max);

            // compare the solve's gate state with the RK4 one
            if is_coupled {
                let offset = if rising { 0 } else { fixtures.len() };
                let (mut gap, mut most) = (0.0f64, 0.0f64);
                for (slot, wave) in waves.iter().enumerate() {
                    assert_eq!(wave.times, solved.times);
                    let sampled = playback::gate_states(&wave.times, &wave.volts[0]);
                    gap = gap.max(sampled.iter().zip(&coupled_gates[offset + slot]).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max));
                    most = most.max(largest(&coupled_gates[offset + slot]));
                }
                println!("  {edge}: gate state from the {} ps samples differs from the RK4 one by up to {:.4} mV, largest gate state {:.2} mV", KEEP, gap * 1e3, most * 1e3);
            }

            // compare where the pad moves fastest
            let (mut checked, mut worst_pullup, mut worst_pulldown, mut worst_k) = (0, 0.0f64, 0.0f64, 0.0f64);
            for (index, &time) in solved.times.iter().enumerate() {
                if fastest[index] < 0.5 * peak {
                    continue;
                }
                let [ku, kd, bu, bd] = known(time, rising, if is_coupled { SLOWING } else { UNCOUPLED });
                checked += 1;
                worst_k = worst_k.max((solved.ku[index] - ku).abs()).max((solved.kd[index] - kd).abs());
                if is_coupled {
                    worst_pullup = worst_pullup.max(100.0 * (pullup[index] - bu).abs() / bu.abs());
                    worst_pulldown = worst_pulldown.max(100.0 * (pulldown[index] - bd).abs() / bd.abs());
                }
            }
            let zeroed = (0..solved.times.len()).filter(|&index| fastest[index] < SLOPE_SHARE * peak).all(|index| pullup[index] == 0.0 && pulldown[index] == 0.0);
            let first = fastest.iter().position(|value| *value >= SLOPE_SHARE * peak).unwrap();
            if is_coupled {
                let [_, _, bu, bd] = known(solved.times[first], rising, SLOWING);
                println!("  {edge}: slopes reach {:.3} of the peak at {:.3} ns (bu {:.4}, bd {:.4}, known {bu:.4}, {bd:.4}), {:.3} a step before (bu {}, bd {})", fastest[first] / peak, solved.times[first] * 1e9, pullup[first], pulldown[first], fastest[first - 1] / peak, pullup[first - 1], pulldown[first - 1]);
                println!("  {edge}: {checked} times above half the peak slope {:.3} V/ns, worst bu error {worst_pullup:.3} %, worst bd error {worst_pulldown:.3} %, worst K error {worst_k:.2e}, couplings zero below SLOPE_SHARE: {zeroed}", peak * 1e-9);
                if !(checked > 10 && worst_pullup <= 5.0 && worst_pulldown <= 5.0 && worst_k <= 0.01 && zeroed && pullup[first] < 0.0 && pulldown[first] > 0.0) {
                    failed.push(format!("{edge} coupled"));
                }
            } else {
                println!("  {edge}, no coupling: {checked} times above half the peak slope, largest bu {:.2e}, largest bd {:.2e} per volt, worst K error {worst_k:.2e}", largest(pullup), largest(pulldown));
                if !(largest(pullup) < 0.02 && largest(pulldown) < 0.02 && worst_k <= 0.01) {
                    failed.push(format!("{edge} uncoupled"));
                }
            }
        }
    }
    assert!(failed.is_empty(), "{failed:?}");
}

/// The playback over the pattern into each fixture: ngspice's times and a pad trace for each.
fn play(model: &Model, method: Method, fixtures: &[Load], folder: &Path) -> (Vec<f64>, Vec<Vec<f64>>) {
    let title = format!("gate-coupled driver, {} playback into {} fixtures", method.name(), fixtures.len());
    let played = play_loads(&title, model, method, fixtures, &[(FIRST, true), (FIRST + HALF, false)], STOP, folder);
    (played.times, played.traces)
}

#[test]
fn gate_playback_reproduces_fixtures_in_ngspice() {
    println!("ngspice playback of the coupled driver, rising then falling edge: nodes+gate within 0.5 % of the RK4 swing on each of its six fixtures, and the nodes playback misses by more");
    let fixtures = six_fixtures();
    let (model, _) = driver_into(&fixtures, SLOWING);
    let truths: Vec<Vec<f64>> = fixtures.iter().map(|fixture| integrate(&model, fixture, pattern, (STOP / STEP).round() as usize).0).collect();
    let grid: Vec<f64> = (0..truths[0].len()).map(|index| index as f64 * STEP).collect();

    // run both playbacks and compare each fixture with its truth
    let folder = common::fresh("playback_gate/fixtures");
    let mut worst = [0.0f64; 2];
    let mut failed = Vec::new();
    for (row, method) in [NODES_GATE, Method::NODES].into_iter().enumerate() {
        let (times, traces) = play(&model, method, &fixtures, &folder.join(method.name().replace('+', "_")));
        for (index, fixture) in fixtures.iter().enumerate() {
            let miss = times.iter().zip(&traces[index]).map(|(&time, &v)| (v - held(&grid, &truths[index], time)).abs()).fold(0.0, f64::max);
            let pct = 100.0 * miss / swing(&truths[index]);
            worst[row] = worst[row].max(pct);
            println!("  {:<10} {:<22} swing {:.3} V, worst miss {:.3} mV ({pct:.3} %)", method.name(), fixture.describe(), swing(&truths[index]), miss * 1e3);
            if method == NODES_GATE && pct > 0.5 {
                failed.push(fixture.describe());
            }
        }
    }
    println!("  worst on fixtures: nodes+gate {:.3} %, nodes {:.3} %", worst[0], worst[1]);
    assert!(failed.is_empty(), "nodes+gate misses over 0.5 % of the swing into {failed:?}");
    assert!(worst[1] > worst[0], "the nodes playback misses by no more than nodes+gate");
}

/// Hand gate state of a piecewise-linear pad voltage: each slope change ds at t_k adds
/// ds tau (1 - exp(-(t - t_k) / tau)).
fn hand_gate(corners: &[(f64, f64)], time: f64) -> f64 {
    let mut state = 0.0;
    let mut before = 0.0;
    for pair in corners.windows(2) {
        let slope = (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0);
        if time > pair[0].0 {
            state += (slope - before) * GATE_TAU * (1.0 - (-(time - pair[0].0) / GATE_TAU).exp());
        }
        before = slope;
    }
    state
}

#[test]
fn gate_lag_matches_the_hand_exponential() {
    println!("gate lag in ngspice: pad ramped at +2 V/ns and -2.5 V/ns, v(pad, gate_lag) within 0.5 % of the largest s tau of the hand exponential; Ku, Kd at 0 and couplings from a rising table whose values all differ, one coupling to each of two copies: the drawn current within 0.5 % of its largest hand value C_comp dV/dt + b(t) g I(V), off the table's time grid, in its last interval and held past it");
    let model = driver("gated");
    let shape = Shape { leftover: Leftover::Nodes(Vec::new()), slope: false, gate: true };
    assert_eq!(playback::ports(shape.count()), "pad vdd vss ku kd l0 l1");
    let stop = 3.2e-9;
    let edge = 0.1e-9;
    let corners = [(0.0, 0.4), (0.2e-9, 0.4), (1.2e-9, 2.4), (1.7e-9, 2.4), (2.6e-9, 0.15), (stop, 0.15)];
    let ramp: Vec<String> = corners.iter().map(|(t, v)| format!("{t:e} {v}")).collect();

    // build coupling tables with zero Ku and Kd
    let table = |times: &[f64], pullup: &[f64], pulldown: &[f64]| Switching { times: times.to_vec(), ku: vec![0.0; times.len()], kd: vec![0.0; times.len()], leftover: vec![pullup.to_vec(), pulldown.to_vec()] };
    let rise = table(&[0.0, 0.4e-9, 0.9e-9, 1.5e-9], &[-1.0, -2.6, -0.8, -1.9], &[2.2, 0.7, 3.1, 1.4]);
    let fall = table(&[0.0, 0.5e-9], &[-0.5, -1.2], &[1.0, 0.6]);
    let sources = playback::pattern_sources(&rise, &fall, &[(edge, true)], stop).unwrap();

    // write the deck: the pullup coupling alone on one copy, the pulldown's on the other
    let mut deck = String::from("* gate lag of the nodes+gate playback, pad ramped\n");
    deck.push_str(&playback::subckt(&file_of("gated", &model), &model, 0, &shape, "gated_lag"));
    let _ = writeln!(deck, "vsupply vdd 0 dc {SUPPLY}\nvzero zero 0 dc 0");
    for (node, pwl) in &sources {
        let _ = writeln!(deck, "v{node} {node} 0 {pwl}");
    }
    let _ = writeln!(deck, "xlag0 pad0 vdd 0 ku kd l0 zero gated_lag\nxlag1 pad1 vdd 0 ku kd zero l1 gated_lag");
    for index in 0..2 {
        let _ = writeln!(deck, "vpad{index} pad{index} 0 pwl({})", ramp.join(" "));
    }
    let _ = write!(deck, ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\noption method=gear\ntran 1p {stop:e} 0 1p\nwrdata out.txt v(pad0) v(xlag0.gate_lag) i(vpad0) i(vpad1)\n.endc\n.end\n");
    let data = run(&common::fresh("playback_gate/lag"), &deck, 4);
    let times = data.column(0);
    let (pad, lag) = (data.column(1), data.column(2));
    let drawn: Vec<Vec<f64>> = [3, 4].iter().map(|&column| data.column(column).iter().map(|amps| -amps).collect()).collect();

    // form the hand values
    let (ramp_times, ramp_volts): (Vec<f64>, Vec<f64>) = corners.iter().copied().unzip();
    let slope_at = |time: f64| {
        let upper = ramp_times.iter().position(|&at| at > time).unwrap();
        (ramp_volts[upper] - ramp_volts[upper - 1]) / (ramp_times[upper] - ramp_times[upper - 1])
    };
    let played: Vec<f64> = rise.times.iter().map(|t| t + edge).collect();
    let coupling = |port: usize, time: f64| if time < edge { fall.leftover[port][fall.times.len() - 1] } else { held(&played, &rise.leftover[port], time) };
    let hand_current = |port: usize, time: f64| {
        let v = held(&ramp_times, &ramp_volts, time);
        let device = if port == 0 { model.pullup.at(0, SUPPLY - v) } else { model.pulldown.at(0, v) };
        C_COMP * slope_at(time) + coupling(port, time) * hand_gate(&corners, time) * device
    };

    // compare off the grids of the table and the ramp
    let gate_limit = 0.005 * 2.5e9 * GATE_TAU;
    let mut failed = Vec::new();
    for time in [0.213e-9, 0.2377e-9, 0.3011e-9, 0.846e-9, 1.2093e-9, 1.2581e-9, 1.5437e-9, 1.7168e-9, 1.987e-9, 2.6143e-9, 2.71e-9] {
        let found = held(&times, &pad, time) - held(&times, &lag, time);
        let hand = hand_gate(&corners, time);
        let currents: Vec<(f64, f64)> = (0..2).map(|port| (held(&times, &drawn[port], time), hand_current(port, time))).collect();
        println!("  {:.4} ns: gate state ngspice {:+.5} mV, hand {:+.5} mV; bu {:+.4}: {:+.5} mA (hand {:+.5}), bd {:+.4}: {:+.5} mA (hand {:+.5})", time * 1e9, found * 1e3, hand * 1e3, coupling(0, time), currents[0].0 * 1e3, currents[0].1 * 1e3, coupling(1, time), currents[1].0 * 1e3, currents[1].1 * 1e3);
        if (found - hand).abs() > gate_limit {
            failed.push(format!("gate state at {time:e} s"));
        }
    }

    // check every ngspice point away from the ramp corners
    let near_corner = |time: f64| ramp_times.iter().any(|&at| (time - at).abs() < 2e-12);
    let (mut worst_gate, mut worst_current, mut peak_current) = (0.0f64, [0.0f64; 2], [0.0f64; 2]);
    let mut compared = 0;
    for (index, &time) in times.iter().enumerate() {
        if near_corner(time) {
            continue;
        }
        compared += 1;
        worst_gate = worst_gate.max((pad[index] - lag[index] - hand_gate(&corners, time)).abs());
        for port in 0..2 {
            let hand = hand_current(port, time);
            peak_current[port] = peak_current[port].max(hand.abs());
            worst_current[port] = worst_current[port].max((drawn[port][index] - hand).abs());
        }
    }
    println!("  {compared} ngspice points at least 2 ps from a ramp corner: worst gate state error {:.4} mV (limit {:.4} mV), worst current error bu copy {:.4} % and bd copy {:.4} % of the largest hand current {:.4} mA and {:.4} mA", worst_gate * 1e3, gate_limit * 1e3, 100.0 * worst_current[0] / peak_current[0], 100.0 * worst_current[1] / peak_current[1], peak_current[0] * 1e3, peak_current[1] * 1e3);
    if worst_gate > gate_limit {
        failed.push("gate state over the run".to_string());
    }
    for (port, label) in ["bu copy", "bd copy"].iter().enumerate() {
        if worst_current[port] > 0.005 * peak_current[port] {
            failed.push(format!("{label} current"));
        }
    }
    assert!(failed.is_empty(), "{failed:?}");
}

#[test]
fn garbled_gate_inputs_fail_clearly() {
    println!("nodes+gate on garbled input: a NaN sample fails the solve naming the column, a coupling row one value short or holding a NaN and a falling table without the gate rows fail pattern_sources naming the row, columns_fit and gate_fit give None on no rows and on a NaN pullup current");
    let (model, _) = driver_into(&[Load::fixture(50.0, 0.0), Load::fixture(220.0, SUPPLY)], SLOWING);
    let shape = playback::shape(&model, 0, NODES_GATE);
    let waves: Vec<&Waveform> = model.waveforms.iter().filter(|wave| wave.rising).collect();
    let mut failed = Vec::new();

    // break a sample mid-edge
    let mut broken = waves[1].clone();
    broken.volts[0][200] = f64::NAN;
    let error = switching_of(&model, &[waves[0], &broken], 0, &shape).unwrap_err().to_string();
    println!("  NaN sample: {error}");
    if !(error.contains("column typ") && error.contains("not a number")) {
        failed.push("NaN sample");
    }

    // garble the coupling rows
    let rise = switching_of(&model, &waves, 0, &shape).unwrap();
    let falls: Vec<&Waveform> = model.waveforms.iter().filter(|wave| !wave.rising).collect();
    let fall = switching_of(&model, &falls, 0, &shape).unwrap();
    let last = shape.count() - 1;
    let mut short = rise.clone();
    short.leftover[last].pop();
    let mut nan = rise.clone();
    nan.leftover[last - 1][3] = f64::NAN;
    let plain = switching_of(&model, &falls, 0, &playback::shape(&model, 0, Method::NODES)).unwrap();
    for (what, up, down, expected) in [
        ("bd row one value short", &short, &fall, format!("leftover row {last} has")),
        ("NaN in the bu row", &nan, &fall, format!("leftover row {} holds a value that is not a number", last - 1)),
        ("falling table without the gate rows", &rise, &plain, "leftover rows".to_string()),
    ] {
        let error = playback::pattern_sources(up, down, &[(FIRST, true), (FIRST + HALF, false)], STOP).unwrap_err().to_string();
        println!("  {what}: {error}");
        if !error.contains(&expected) {
            failed.push(what);
        }
    }

    // fit no rows, then a NaN in the pullup column
    let rows = orthogonal_rows();
    let mut spoiled = rows.clone();
    spoiled[2][0] = f64::NAN;
    let targets = targets_of(&rows, [0.3, 0.75, -0.7, 0.9]);
    let found = [columns_fit::<4>(&[], &[], SLOPE_SPAN).is_none(), gate_fit(&[], &[]).is_none(), columns_fit(&spoiled, &targets, SLOPE_SPAN).is_none(), gate_fit(&spoiled, &targets).is_none()];
    println!("  None from columns_fit and gate_fit on no rows: {}, {}; on a NaN pullup current: {}, {}", found[0], found[1], found[2], found[3]);
    if found.contains(&false) {
        failed.push("fits on no rows or a NaN pullup current");
    }
    assert!(failed.is_empty(), "{failed:?}");
}

#[test]
fn gate_fit_refuses_nan_input() {
    println!("gate_fit on four good rows but for a NaN target, then a NaN gate current in the bd column: None in both, as for a NaN pullup current");
    let rows = orthogonal_rows();
    let targets = targets_of(&rows, [0.3, 0.75, -0.7, 0.9]);
    let mut spoiled_target = targets.clone();
    spoiled_target[1] = f64::NAN;
    let mut spoiled_row = rows.clone();
    spoiled_row[2][3] = f64::NAN;
    let found = [gate_fit(&rows, &spoiled_target), gate_fit(&spoiled_row, &targets)];
    println!("  NaN target: {}; columns_fit: {:?}", describe_fit(found[0]), columns_fit(&rows, &spoiled_target, SLOPE_SPAN));
    println!("  NaN in the bd column: {}; columns_fit: {:?}", describe_fit(found[1]), columns_fit(&spoiled_row, &targets, SLOPE_SPAN));
    assert!(found.iter().all(Option::is_none));
}

#[test]
fn waveform_too_short_for_the_gate_lag_fails() {
    println!("nodes+gate: a waveform shorter than GATE_SPAN lag time constants (or under three points) fails naming its span; just longer, it solves; without the gate state the short one solves");
    let (model, _) = driver_into(&[Load::fixture(50.0, 0.0), Load::fixture(220.0, SUPPLY)], SLOWING);
    let shape = playback::shape(&model, 0, NODES_GATE);
    let waves: Vec<&Waveform> = model.waveforms.iter().filter(|wave| wave.rising).collect();
    let least = playback::GATE_SPAN * playback::GATE_TAU;
    for (share, passes) in [(0.9, false), (1.1, true)] {
        let mut cut = waves[1].clone();
        let keep = cut.times.iter().take_while(|time| **time <= cut.times[0] + share * least).count();
        cut.times.truncate(keep);
        for volts in cut.volts.iter_mut() {
            volts.truncate(keep);
        }
        let span = cut.times[keep - 1] - cut.times[0];
        let result = switching_of(&model, &[waves[0], &cut], 0, &shape);
        match result {
            Ok(_) => {
                println!("  {:.1} ps in {keep} points: solved", span * 1e12);
                assert!(passes, "a waveform of {span:e} s solved");
            }
            Err(error) => {
                println!("  {:.1} ps in {keep} points: {error}", span * 1e12);
                assert!(!passes && error.to_string().contains("lag needs"), "{error}");
                assert!(switching_of(&model, &[waves[0], &cut], 0, &playback::shape(&model, 0, Method::NODES)).is_ok());
            }
        }
    }
}
