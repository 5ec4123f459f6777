// Slope-term playback on a driver with known gate coupling

mod common;

use common::synthetic::{self, central, integrate, known, play_loads, six_fixtures, swing, Load, C_COMP, STEP, SUPPLY};
use std::path::Path;
use wedge_ibis::ibis::{Model, Waveform};
use wedge_ibis::pad::COLUMNS;
use wedge_ibis::playback::{self, held, monotone, slope_fit, switching_of, Leftover, Method, MERGE_VOLTS, SLOPE_SHARE, SLOPE_SPAN};

const FIRST: f64 = 0.5e-9;
const HALF: f64 = 4.5e-9;
const STOP: f64 = 9.5e-9;
const NODES_SLOPE: Method = Method { surface: false, slope: true, gate: false };

/// The known scales over the bench pattern: a rising edge at FIRST, a falling one HALF later.
fn pattern(time: f64) -> (f64, f64, f64) {
    if time < FIRST {
        (0.0, 1.0, 0.0)
    } else if time < FIRST + HALF {
        known(time - FIRST, true, true)
    } else {
        known(time - FIRST - HALF, false, true)
    }
}

fn driver_into(loads: &[Load], coupled: bool) -> Model {
    synthetic::driver_into("known", loads, coupled)
}

#[test]
fn slope_fit_recovers_a_known_coupling() {
    println!("nodes+slope solve over six fixtures of a driver with a 2 pF coupling bump: c within 5 % and Ku, Kd within 0.01 where the fastest slope is above half its peak, c zero below SLOPE_SHARE of it; no coupling gives c under 0.05 pF");
    for coupled in [true, false] {
        let model = driver_into(&six_fixtures(), coupled);
        let shape = playback::shape(&model, 0, NODES_SLOPE);
        assert!(shape.slope);
        for rising in [true, false] {
            let edge = if rising { "rising" } else { "falling" };
            let solved = playback::switching(&model, 0, rising, &shape).unwrap();
            let fitted = &solved.leftover[shape.count() - 1];
            let waves: Vec<&Waveform> = model.waveforms.iter().filter(|wave| wave.rising == rising).collect();
            let fastest: Vec<f64> = (0..solved.times.len()).map(|index| waves.iter().map(|wave| central(wave, &solved.times, index).abs()).fold(0.0, f64::max)).collect();
            let peak = fastest.iter().copied().fold(0.0, f64::max);

            // compare where the pad moves fastest
            let (mut checked, mut worst_c, mut worst_k) = (0, 0.0f64, 0.0f64);
            for (index, &time) in solved.times.iter().enumerate() {
                if fastest[index] < 0.5 * peak {
                    continue;
                }
                let (ku, kd, c) = known(time, rising, coupled);
                checked += 1;
                worst_k = worst_k.max((solved.ku[index] - ku).abs()).max((solved.kd[index] - kd).abs());
                if coupled {
                    worst_c = worst_c.max(100.0 * (fitted[index] * 1e-12 - c).abs() / c);
                }
            }
            let most = fitted.iter().fold(0.0f64, |most, value| most.max(value.abs()));

            // check both sides of SLOPE_SHARE as the pad starts to move
            let first = fastest.iter().position(|value| *value >= SLOPE_SHARE * peak).unwrap();
            assert!((0..solved.times.len()).filter(|&index| fastest[index] < SLOPE_SHARE * peak).all(|index| fitted[index] == 0.0));
            if coupled {
                println!("  {edge}: slopes reach {:.3} of the peak at {:.3} ns (c {:.4} pF), {:.3} a step before (c {})", fastest[first] / peak, solved.times[first] * 1e9, fitted[first], fastest[first - 1] / peak, fitted[first - 1]);
                assert!(fitted[first] > 0.0);
                println!("  {edge}: {checked} times above half the peak slope {:.3} V/ns, worst c error {worst_c:.3} %, worst K error {worst_k:.2e}, largest c {most:.4} pF", peak * 1e-9);
                assert!(checked > 10 && worst_c <= 5.0 && worst_k <= 0.01);
            } else {
                println!("  {edge}, no coupling: largest fitted c {most:.2e} pF, worst K error {worst_k:.2e}");
                assert!(most < 0.05 && worst_k <= 0.01);
            }
        }
    }
}

/// Points of a pwl() text from pattern_sources.
fn pwl_points(text: &str) -> (Vec<f64>, Vec<f64>) {
    let inner = text.trim().trim_start_matches("pwl(").trim_end_matches(')').replace("\n+", " ");
    let numbers: Vec<f64> = inner.split_whitespace().map(|word| word.parse().unwrap()).collect();
    numbers.chunks(2).map(|pair| (pair[0], pair[1])).unzip()
}

/// The playback into each load over the pattern: ngspice's times, a trace for each load, and
/// the sources it played.
struct Played {
    times: Vec<f64>,
    traces: Vec<Vec<f64>>,
    sources: Vec<(Vec<f64>, Vec<f64>)>,
}

fn play(model: &Model, method: Method, loads: &[Load], folder: &Path) -> Played {
    let title = format!("known coupled driver, {} playback into {} loads", method.name(), loads.len());
    let played = play_loads(&title, model, method, loads, &[(FIRST, true), (FIRST + HALF, false)], STOP, folder);
    Played { times: played.times, traces: played.traces, sources: played.sources.iter().map(|(_, pwl)| pwl_points(pwl)).collect() }
}

/// First-order bound of the played pad voltage's error on a load: the current that the played
/// sources miss along the load's true trajectory, integrated, over the smallest capacitance at
/// the pad. The driver's and the load's conductance only damp that error, and the fitted c only
/// adds capacitance. The miss holds the Ku, Kd and c errors, the leftover taken from the
/// fixtures at other voltages (tents between nodes), and the pwl sampling of every source.
/// ngspice's own step error is not in it.
fn missed_bound(model: &Model, method: Method, played: &Played, load: &Load, truth: &[f64]) -> f64 {
    let nodes = playback::leftover_nodes(model, 0);
    let at = |source: usize, time: f64| held(&played.sources[source].0, &played.sources[source].1, time);
    let mut charge = 0.0;
    for index in 1..truth.len() - 1 {
        let (time, v) = (index as f64 * STEP, truth[index]);
        let dv = (truth[index + 1] - truth[index - 1]) / (2.0 * STEP);
        let (ku, kd, c) = pattern(time);
        let (pullup, pulldown) = (model.pullup.at(0, SUPPLY - v), model.pulldown.at(0, v));
        let values: Vec<f64> = (0..nodes.len()).map(|node| at(2 + node, time)).collect();
        let picofarads = if method.slope { at(2 + nodes.len(), time) } else { 0.0 };
        let miss = (at(0, time) - ku) * pullup + (at(1, time) - kd) * pulldown + held(&nodes, &values, v) + (picofarads * 1e-12 - c) * dv;
        charge += miss.abs() * STEP;
    }
    charge / (C_COMP + load.farads)
}

/// Worst error of each trace against its truth, in volts.
fn misses(played: &Played, truths: &[Vec<f64>]) -> Vec<f64> {
    let grid: Vec<f64> = (0..truths[0].len()).map(|index| index as f64 * STEP).collect();
    truths
        .iter()
        .zip(&played.traces)
        .map(|(truth, trace)| played.times.iter().zip(trace).map(|(&time, &v)| (v - held(&grid, truth, time)).abs()).fold(0.0, f64::max))
        .collect()
}

#[test]
fn slope_playback_reproduces_fixtures_in_ngspice() {
    println!("ngspice playback, rising then falling edge: nodes+slope within 0.5 % of the swing on each of its six fixtures, within the missed-current bound on 100 ohm to VDD/2 and 5 pF to 0 V; nodes alone misses both by more");
    let fixtures = six_fixtures();
    let model = driver_into(&fixtures, true);
    let mut loads = fixtures.clone();
    loads.push(Load::fixture(100.0, SUPPLY / 2.0));
    loads.push(Load { ohms: f64::INFINITY, volts: 0.0, farads: 5e-12 });
    let truths: Vec<Vec<f64>> = loads.iter().map(|load| integrate(&model, load, pattern, (STOP / STEP).round() as usize)).collect();

    // run both playbacks, one ngspice each
    let folder = common::fresh("playback_slope");
    let (slope, nodes) = std::thread::scope(|scope| {
        let slope = scope.spawn(|| play(&model, NODES_SLOPE, &loads, &folder.join("nodes_slope")));
        let nodes = scope.spawn(|| play(&model, Method::NODES, &loads, &folder.join("nodes")));
        (slope.join().unwrap(), nodes.join().unwrap())
    });

    // compare each load with its truth
    let mut worst = [[0.0f64; 2]; 2];
    for (row, (method, played)) in [(NODES_SLOPE, &slope), (Method::NODES, &nodes)].into_iter().enumerate() {
        let found = misses(played, &truths);
        for (index, load) in loads.iter().enumerate() {
            let pct = 100.0 * found[index] / swing(&truths[index]);
            let between = index >= fixtures.len();
            worst[row][usize::from(between)] = worst[row][usize::from(between)].max(pct);
            let bound = missed_bound(&model, method, played, load, &truths[index]);
            println!("  {:<11} {:<26} swing {:.3} V, worst miss {:.3} mV ({pct:.3} %), missed-current bound {:.3} mV", method.name(), load.describe(), swing(&truths[index]), found[index] * 1e3, bound * 1e3);
            if method == NODES_SLOPE {
                if between {
                    assert!(found[index] <= bound, "{}: {:.3} mV over the bound {:.3} mV", load.describe(), found[index] * 1e3, bound * 1e3);
                } else {
                    assert!(pct <= 0.5, "{}: {pct:.3} % of the swing", load.describe());
                }
            }
        }
    }
    println!("  worst on fixtures: nodes+slope {:.3} %, nodes {:.3} %; between fixtures: nodes+slope {:.3} %, nodes {:.3} %", worst[0][0], worst[1][0], worst[0][1], worst[1][1]);
    assert!(worst[1][0] > worst[0][0] && worst[1][1] > worst[0][1], "the nodes playback misses by no more than nodes+slope");
}

fn dot(a: [f64; 3], b: [f64; 3]) -> f64 {
    a[0] * b[0] + a[1] * b[1] + a[2] * b[2]
}

fn rows_of(a: [f64; 3], b: [f64; 3], s: [f64; 3]) -> Vec<[f64; 3]> {
    (0..3).map(|index| [a[index], b[index], s[index]]).collect()
}

#[test]
fn slope_fit_thresholds() {
    println!("slope_fit: slope column 0.9 % and 1.1 % (of its squared length) outside the Ku, Kd span gives None and Some, proportional pullup and pulldown columns and a zero slope column give None, hand-checked answers");
    let answer = [0.4, 1.1, 2.5];
    let targets = |rows: &[[f64; 3]]| -> Vec<f64> { rows.iter().map(|row| dot(*row, answer)).collect() };

    // place the slope column just inside and just past the span limit
    let (a, b) = ([2.0, -1.0, 0.5], [0.3, 1.5, -2.0]);
    let normal = [a[1] * b[2] - a[2] * b[1], a[2] * b[0] - a[0] * b[2], a[0] * b[1] - a[1] * b[0]];
    let inside: [f64; 3] = [0, 1, 2].map(|index| 0.7 * a[index] - 1.2 * b[index]);
    for (share, fitted) in [(0.9 * SLOPE_SPAN, false), (1.1 * SLOPE_SPAN, true)] {
        let weight = (share / (1.0 - share) * dot(inside, inside) / dot(normal, normal)).sqrt();
        let rows = rows_of(a, b, [0, 1, 2].map(|index| inside[index] + weight * normal[index]));
        let found = slope_fit(&rows, &targets(&rows));
        println!("  {:.2} % outside (by length {:.2} %): {found:?}", 100.0 * share, 100.0 * share.sqrt());
        assert_eq!(found.is_some(), fitted);
        if let Some((ku, kd, c)) = found {
            assert!((ku - answer[0]).abs() < 1e-9 && (kd - answer[1]).abs() < 1e-9 && (c - answer[2]).abs() < 1e-9);
        }
    }

    // make the pair proportional, then the slope column zero
    let singular = rows_of(a, a.map(|value| 2.5 * value), [1.0, -0.5, 0.25]);
    let still = rows_of(a, b, [0.0; 3]);
    println!("  proportional pair: {:?}, zero slope column: {:?}", slope_fit(&singular, &targets(&singular)), slope_fit(&still, &targets(&still)));
    assert!(slope_fit(&singular, &targets(&singular)).is_none() && slope_fit(&still, &targets(&still)).is_none());

    // solve three rows exactly, then four rows whose last two disagree on c (4 and 6 give 5)
    let three = vec![[1.0, 2.0, 0.5], [3.0, -1.0, 1.0], [0.5, 0.5, 2.0]];
    assert!(targets(&three).iter().zip([3.85, 2.6, 5.75]).all(|(found, hand)| (found - hand).abs() < 1e-12));
    let exact = slope_fit(&three, &[3.85, 2.6, 5.75]).unwrap();
    let four = vec![[1.0, 0.0, 0.0], [0.0, 1.0, 0.0], [0.0, 0.0, 1.0], [0.0, 0.0, 1.0]];
    let least = slope_fit(&four, &[2.0, 3.0, 4.0, 6.0]).unwrap();
    println!("  three rows: {exact:?} (hand 0.4, 1.1, 2.5), four rows: {least:?} (hand 2, 3, 5)");
    for (found, hand) in [(exact, (0.4, 1.1, 2.5)), (least, (2.0, 3.0, 5.0))] {
        assert!((found.0 - hand.0).abs() < 1e-12 && (found.1 - hand.1).abs() < 1e-12 && (found.2 - hand.2).abs() < 1e-12, "{found:?} against {hand:?}");
    }
}

type Points = Vec<(f64, f64)>;

#[test]
fn monotone_pools_violators() {
    println!("monotone: sorted and reversed input agree, a falling pair and a cascade pool into their means, points 0.9 MERGE_VOLTS apart merge and 1.1 apart stay, one point out per point in");
    let m = MERGE_VOLTS;
    let cases: [(&str, Points, Points); 5] = [
        ("rising, one flat step", vec![(0.0, 1.0), (0.5, 2.0), (1.0, 2.0)], vec![(0.0, 1.0), (0.5, 2.0), (1.0, 2.0)]),
        ("falling pair", vec![(0.2, 1.0), (0.6, 3.0), (0.9, 2.0), (1.4, 4.0)], vec![(0.2, 1.0), (0.75, 2.5), (0.75, 2.5), (1.4, 4.0)]),
        ("cascade", vec![(0.0, 3.0), (1.0, 4.0), (2.0, 0.5)], vec![(1.0, 2.5); 3]),
        ("0.9 MERGE_VOLTS apart", vec![(1.0, 2.0), (1.0 + 0.9 * m, 3.0)], vec![(1.0 + 0.45 * m, 2.5); 2]),
        ("1.1 MERGE_VOLTS apart", vec![(1.0, 2.0), (1.0 + 1.1 * m, 3.0)], vec![(1.0, 2.0), (1.0 + 1.1 * m, 3.0)]),
    ];
    for (what, points, expected) in cases {
        let reversed: Vec<(f64, f64)> = points.iter().rev().copied().collect();
        for input in [&points, &reversed] {
            let found = monotone(input, m);
            assert_eq!(found.len(), input.len(), "{what}");
            for (got, want) in found.iter().zip(&expected) {
                assert!((got.0 - want.0).abs() < 1e-12 && (got.1 - want.1).abs() < 1e-12, "{what}: {found:?} against {expected:?}");
            }
        }
        println!("  {what}: {:?}", monotone(&reversed, m));
    }
}

#[test]
fn surface_playback_is_defined_where_fixtures_cross() {
    println!("fixture surface: with fixtures at both rails, 50 ohm to 1.0 V and 220 ohm to 0.6 V cross mid-edge; every row finite, voltages ascending in the documented places, pooled points with zero slope");
    let fixtures = [Load::fixture(50.0, 0.0), Load::fixture(50.0, SUPPLY), Load::fixture(50.0, 1.0), Load::fixture(220.0, 0.6)];
    let model = driver_into(&fixtures, true);
    let slots = fixtures.len();
    for method in [Method { surface: true, slope: false, gate: false }, Method { surface: true, slope: true, gate: false }] {
        let shape = playback::shape(&model, 0, method);
        assert_eq!(shape.leftover, Leftover::Surface(slots));
        assert_eq!(shape.count(), 2 * slots + usize::from(method.slope));
        for rising in [true, false] {
            let waves: Vec<&Waveform> = model.waveforms.iter().filter(|wave| wave.rising == rising).collect();
            let solved = switching_of(&model, &waves, 0, &shape).unwrap();
            assert_eq!(solved.leftover.len(), shape.count());
            let gap = |index: usize| waves[2].at(0, solved.times[index]) - waves[3].at(0, solved.times[index]);
            let crossing = (1..solved.times.len()).find(|&index| gap(index - 1).signum() != gap(index).signum()).expect("the fixtures do not cross");

            // check the layout at every time
            let mut pooled = 0;
            for index in 0..solved.times.len() {
                assert!(solved.ku[index].is_finite() && solved.kd[index].is_finite());
                assert!(solved.leftover.iter().all(|row| row.len() == solved.times.len() && row[index].is_finite()), "a value is not finite at {:e} s", solved.times[index]);
                let volts: Vec<f64> = waves.iter().map(|wave| wave.at(0, solved.times[index])).collect();
                let (least, most) = volts.iter().fold((f64::MAX, f64::MIN), |(a, b), v| (a.min(*v), b.max(*v)));
                let slot = |at: usize| solved.leftover[1 + at][index];
                assert!(slot(0) >= least - 1e-12 && slot(slots - 1) <= most + 1e-12);
                let mut any = false;
                for segment in 0..slots - 1 {
                    assert!(slot(segment + 1) >= slot(segment) - 1e-12, "slots out of order at {:e} s", solved.times[index]);
                    if (slot(segment + 1) - slot(segment)).abs() < 1e-12 {
                        any = true;
                        assert_eq!(solved.leftover[1 + slots + segment][index], 0.0);
                    }
                }
                pooled += usize::from(any);
            }
            println!("  {}, {}: cross at {:.3} ns, {pooled} of {} times pooled", method.name(), if rising { "rising" } else { "falling" }, solved.times[crossing] * 1e9, solved.times.len());
            assert!(pooled >= 1);
        }
    }
}

#[test]
fn bad_inputs_fail_clearly() {
    println!("bad inputs: no slope port without waveforms, V_fixture just past 0 V or VDD fails naming the column, NaN samples fail");
    for method in Method::ALL {
        let shape = playback::shape(&synthetic::driver("known"), 0, method);
        assert!(!shape.slope && shape.count() == 0, "{}: {shape:?}", method.name());
    }

    // move one column's V_fixture 1.1 nV and 0.9 nV past each limit
    let model = driver_into(&[Load::fixture(50.0, 0.0), Load::fixture(220.0, SUPPLY)], true);
    let shape = playback::shape(&model, 0, NODES_SLOPE);
    let (low, high) = (&model.waveforms[0], &model.waveforms[1]);
    for (column, volts, passes) in [(1, SUPPLY + 1.1e-9, false), (1, SUPPLY + 0.9e-9, true), (2, -1.1e-9, false), (2, -0.9e-9, true)] {
        let (mut first, mut second) = (low.clone(), high.clone());
        let moved = if volts < 0.0 { &mut first } else { &mut second };
        moved.v_fixture[column] = volts;
        let result = switching_of(&model, &[&first, &second], column, &shape);
        assert!(switching_of(&model, &[&first, &second], 0, &shape).is_ok());
        match result {
            Ok(_) => {
                println!("  V_fixture {volts:e} V, column {}: solved", COLUMNS[column]);
                assert!(passes, "V_fixture {volts} V passed in column {}", COLUMNS[column]);
            }
            Err(error) => {
                println!("  V_fixture {volts:e} V, column {}: {error}", COLUMNS[column]);
                assert!(!passes && error.to_string().contains(&format!("column {}", COLUMNS[column])) && error.to_string().contains("V_fixture"), "{error}");
            }
        }
    }

    // put a NaN sample at the start, mid-edge and at the end
    for (what, sample) in [("first", 0), ("mid-edge", 200), ("last", high.times.len() - 1)] {
        let mut broken = high.clone();
        broken.volts[0][sample] = f64::NAN;
        let error = switching_of(&model, &[low, &broken], 0, &shape).unwrap_err().to_string();
        println!("  NaN in the {what} sample: {error}");
        assert!(error.contains("column typ") && error.contains("not a number"), "{error}");
    }
}

#[test]
fn missing_edge_is_named() {
    println!("solve: a model with rising waveforms only fails the falling solve with an error naming the falling edge");
    let mut model = driver_into(&[Load::fixture(50.0, 0.0), Load::fixture(220.0, SUPPLY)], true);
    model.waveforms.retain(|wave| wave.rising);
    let error = playback::switching(&model, 0, false, &playback::shape(&model, 0, NODES_SLOPE)).unwrap_err().to_string();
    println!("  {error}");
    assert!(error.contains("0 falling waveform"), "{error}");
}

#[test]
fn nan_fixture_values_fail() {
    println!("solve: a NaN R_fixture or C_fixture fails with an error naming it");
    let model = driver_into(&[Load::fixture(50.0, 0.0), Load::fixture(220.0, SUPPLY)], true);
    let shape = playback::shape(&model, 0, NODES_SLOPE);
    let mut silent = Vec::new();
    for field in ["R_fixture", "C_fixture"] {
        let mut broken = model.waveforms[1].clone();
        if field == "R_fixture" {
            broken.r_fixture = f64::NAN;
        } else {
            broken.c_fixture = f64::NAN;
        }
        match switching_of(&model, &[&model.waveforms[0], &broken], 0, &shape) {
            Ok(solved) => {
                let bad = solved.ku.iter().chain(&solved.kd).filter(|value| !value.is_finite()).count();
                println!("  NaN {field}: no error, {bad} of {} Ku and Kd values not finite", 2 * solved.times.len());
                silent.push(field);
            }
            Err(error) => {
                println!("  NaN {field}: {error}");
                assert!(error.to_string().contains(field), "{error}");
            }
        }
    }
    assert!(silent.is_empty(), "no error for a NaN {silent:?}");
}

#[test]
fn fixture_sets_the_playback_cannot_use_fail() {
    println!("solve: fixtures short of a rail, a fixture without a resistor path and a waveform of two points each fail with a clear error; the same sets just inside the limits solve");
    let share = playback::SPAN_SHARE;
    // lowest fixture just past and just inside SPAN_SHARE of the supply, and the highest likewise
    for (low, high, passes) in [
        (1.1 * share * SUPPLY, SUPPLY, false),
        (0.9 * share * SUPPLY, SUPPLY, true),
        (0.0, (1.0 - 1.1 * share) * SUPPLY, false),
        (0.0, (1.0 - 0.9 * share) * SUPPLY, true),
    ] {
        let model = driver_into(&[Load::fixture(50.0, low), Load::fixture(220.0, high)], false);
        let result = playback::switching(&model, 0, true, &playback::shape(&model, 0, NODES_SLOPE));
        match result {
            Ok(_) => {
                println!("  fixtures at {low:.5} V and {high:.5} V: solved");
                assert!(passes, "{low} V to {high} V solved");
            }
            Err(error) => {
                println!("  fixtures at {low:.5} V and {high:.5} V: {error}");
                assert!(!passes && error.to_string().contains("span"), "{error}");
            }
        }
    }

    let model = driver_into(&[Load::fixture(50.0, 0.0), Load::fixture(220.0, SUPPLY)], false);
    let shape = playback::shape(&model, 0, NODES_SLOPE);
    // a capacitive fixture with no resistor (R_fixture infinite or zero)
    for ohms in [f64::INFINITY, 0.0] {
        let mut capacitive = model.waveforms[1].clone();
        capacitive.r_fixture = ohms;
        capacitive.c_fixture = 5e-12;
        let error = switching_of(&model, &[&model.waveforms[0], &capacitive], 0, &shape).unwrap_err().to_string();
        println!("  R_fixture {ohms}: {error}");
        assert!(error.contains("resistor path"), "{error}");
    }
    // two points: too short for the slope term, and still solved without it
    let mut short = model.waveforms[1].clone();
    short.times.truncate(2);
    for volts in short.volts.iter_mut() {
        volts.truncate(2);
    }
    let error = switching_of(&model, &[&model.waveforms[0], &short], 0, &shape).unwrap_err().to_string();
    println!("  two points with the slope term: {error}");
    assert!(error.contains("three or more"), "{error}");
    let nodes = playback::shape(&model, 0, Method::NODES);
    assert!(switching_of(&model, &[&model.waveforms[0], &short], 0, &nodes).is_ok());
    println!("  two points without the slope term: solved");
}
