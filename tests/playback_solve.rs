// Least-squares playback solve on a driver whose K(t) is known

mod common;

use common::synthetic::{driver, integrate, known, waveform, Load, C_COMP, STEP, SUPPLY};
use wedge_ibis::extract::tables::interpolate;
use wedge_ibis::ibis::{Model, Waveform};
use wedge_ibis::playback::{held, switching_of, tent_points, Leftover, Shape};

const STOP: f64 = 6e-9;

/// The pad voltage into a fixture under the known rising K(t), integrated by RK4 on a 1 ps step.
fn rising_into(model: &Model, r_fixture: f64, v_fixture: f64) -> Waveform {
    let load = Load::fixture(r_fixture, v_fixture);
    let volts = integrate(model, &load, |time| known(time, true, false), (STOP / STEP).round() as usize);
    let times = (0..volts.len()).map(|index| index as f64 * STEP).collect();
    waveform(true, &load, times, volts)
}

fn eleven(model: &Model) -> Vec<Waveform> {
    [0.0, 1.0, 0.0625, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 0.9375].iter().map(|share| rising_into(model, 50.0, share * SUPPLY)).collect()
}

#[test]
fn eleven_consistent_fixtures_give_the_known_k() {
    println!("least squares over eleven 50 ohm fixtures of a resistor driver with a known K(t): Ku and Kd within 0.002 of it, leftover current under 0.5 uA");
    let model = driver("known");
    let waves = eleven(&model);
    let refs: Vec<&Waveform> = waves.iter().collect();
    let nodes: Vec<f64> = (0..=16).map(|i| SUPPLY * i as f64 / 16.0).collect();
    let solved = switching_of(&model, &refs, 0, &Shape { leftover: Leftover::Nodes(nodes.clone()), slope: false, gate: false }).unwrap();
    let (mut worst_k, mut worst_left) = (0.0f64, 0.0f64);
    for (index, &time) in solved.times.iter().enumerate() {
        let (ku, kd, _) = known(time, true, false);
        worst_k = worst_k.max((solved.ku[index] - ku).abs()).max((solved.kd[index] - kd).abs());
        for row in &solved.leftover {
            worst_left = worst_left.max(row[index].abs());
        }
    }
    println!("  {} times, worst K error {worst_k:.2e}, worst leftover {:.3} uA", solved.times.len(), worst_left * 1e6);
    assert!(worst_k <= 2e-3 && worst_left <= 0.5e-6);
    let last = solved.times.len() - 1;
    assert_eq!((solved.ku[0], solved.kd[0]), (0.0, 1.0), "the settled-error removal starts K at exactly 0 and 1");
    assert!((solved.ku[last] - 1.0).abs() < 1e-12 && solved.kd[last].abs() < 1e-12);
}

#[test]
fn two_fixtures_are_the_two_by_two_solve() {
    println!("two fixtures: the least-squares pair equals the 2 x 2 solve of the same currents at every time, and no leftover is left");
    let model = driver("known");
    let waves = eleven(&model);
    let pair = [&waves[0], &waves[1]];
    let solved = switching_of(&model, &pair, 0, &Shape { leftover: Leftover::Nodes(vec![0.0, SUPPLY]), slope: false, gate: false }).unwrap();
    let mut worst: f64 = 0.0;
    for (index, &time) in solved.times.iter().enumerate() {
        // the 2 x 2 solve of the rows (pullup, pulldown | driven current) of the two fixtures
        let rows: Vec<[f64; 3]> = pair
            .iter()
            .map(|wave| {
                let v = wave.at(0, time);
                let before = index.saturating_sub(1);
                let after = (index + 1).min(solved.times.len() - 1);
                let dv = (wave.at(0, solved.times[after]) - wave.at(0, solved.times[before])) / (solved.times[after] - solved.times[before]);
                [model.pullup.at(0, SUPPLY - v), model.pulldown.at(0, v), (wave.v_fixture[0] - v) / wave.r_fixture - C_COMP * dv]
            })
            .collect();
        let det = rows[0][0] * rows[1][1] - rows[0][1] * rows[1][0];
        let ku = (rows[0][2] * rows[1][1] - rows[0][1] * rows[1][2]) / det;
        let kd = (rows[0][0] * rows[1][2] - rows[1][0] * rows[0][2]) / det;
        worst = worst.max((solved.ku[index] - ku).abs()).max((solved.kd[index] - kd).abs());
        assert!(solved.leftover.iter().all(|row| row[index].abs() < 1e-12));
    }
    println!("  worst difference from the 2 x 2 solve {worst:.2e}");
    assert!(worst < 1e-9);
}

#[test]
fn bad_fixture_sets_fail() {
    println!("solve: one waveform, two of one fixture, every fixture at one voltage and a fixture voltage outside 0 V to VDD each fail with a clear error");
    let model = driver("known");
    let low = rising_into(&model, 50.0, 0.0);
    let high = rising_into(&model, 50.0, SUPPLY);
    let low_220 = rising_into(&model, 220.0, 0.0);
    let mut outside = high.clone();
    outside.v_fixture = [SUPPLY + 0.1; 3];
    let mut falling = high.clone();
    falling.rising = false;
    for (what, waves, words) in [
        ("one waveform", vec![&low], "needs two"),
        ("the same fixture twice", vec![&low, &high, &low], "share the fixture"),
        ("every fixture at 0 V", vec![&low, &low_220], "one voltage"),
        ("V_fixture above VDD", vec![&low, &outside], "outside"),
        ("a falling waveform among rising ones", vec![&low, &falling], "other edge"),
    ] {
        let error = switching_of(&model, &waves, 0, &Shape::none()).unwrap_err().to_string();
        println!("  {what}: {error}");
        assert!(error.contains(words), "{what}: {error}");
    }
}

#[test]
fn leftover_onto_nodes_and_back() {
    println!("leftover: fixture points onto nodes between them, in the last interval and beyond the ends (held flat); the tents give back the node line, flat past the end nodes");
    // fixture points, every value different
    let (xs, ys) = ([0.2, 0.9, 1.7, 3.1], [4.0, -1.0, 2.5, 7.0]);
    for (x, expected) in [(0.55, 1.5), (1.3, 0.75), (2.4, 4.75), (3.0, 7.0 - 0.1 / 1.4 * 4.5), (-1.0, 4.0), (5.0, 7.0)] {
        let found = held(&xs, &ys, x);
        println!("  fixtures at {x} V: {found:.6}");
        assert!((found - expected).abs() < 1e-12, "{x} V: {found}, expected {expected}");
    }

    // node values, every one different, summed through the tents as ngspice's pwl() would
    let nodes = [0.0, 0.8, 1.65, 2.5, 3.3];
    let values = [1.0, -3.0, 2.0, 5.0, -4.0];
    let played = |v: f64| -> f64 {
        (0..nodes.len())
            .map(|index| {
                let points = tent_points(&nodes, index);
                let (px, py): (Vec<f64>, Vec<f64>) = points.into_iter().unzip();
                values[index] * interpolate(&px, &py, v)
            })
            .sum()
    };
    for (v, expected) in [(0.4, -1.0), (1.2, -3.0 + 0.4 / 0.85 * 5.0), (2.9, 5.0 - 0.4 / 0.8 * 9.0), (3.3, -4.0), (-2.0, 1.0), (7.0, -4.0), (150.0, -4.0)] {
        let found = played(v);
        println!("  played at {v} V: {found:.6}");
        assert!((found - expected).abs() < 1e-9, "{v} V: {found}, expected {expected}");
    }
}
