// rdpad waveforms against hand calculation

mod common;

use common::rc::{HandEdge, Load, R_ON, R_PULLDOWN, R_PULLUP};
use common::text;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use wedge_ibis::extract::tables::interpolate;
use wedge_ibis::extract::{read_column, WAVE_GRID, WAVE_MOST_POINTS, WAVE_TARGET_PCT};
use wedge_ibis::ibis::{Model, Waveform};
use wedge_ibis::pad::Pad;
use wedge_ibis::playback;
use wedge_ibis::simulate::{EDGE, EDGE_AT, TRAN_STOP};

// typ corner of rdpad.toml and the 50 ohm fixture
const SUPPLY: f64 = 3.3;
const CORE: f64 = 1.2;
const R_FIXTURE: f64 = 50.0;
/// Largest miss of a written waveform against the hand edge, as a share of the swing. ngspice
/// changes a switch's state at the first time step past its threshold, up to 5 ps off the hand
/// time, and that alone moves the small swing into 50 ohm to the supply by about 1 %.
const EDGE_LIMIT_PCT: f64 = 2.0;

static BUILD: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();

/// One build of rdpad shared by the tests: pad copy and build folder.
fn built() -> &'static (PathBuf, PathBuf) {
    BUILD.get_or_init(|| {
        let folder = common::fresh("waveforms/rdpad");
        let pad = common::pad_copy("rdpad", &folder, "rdpad", str::to_string);
        let build = folder.join("build");
        let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
        assert!(outcome.success, "build failed:\n{}", outcome.stderr);
        (pad, build)
    })
}

fn model() -> Model {
    common::read_ibs(&built().1.join("ibis/rdpad.ibs")).models[0].clone()
}

fn hand_edge(rising: bool, v_fixture: f64) -> HandEdge {
    HandEdge::new(rising, SUPPLY, CORE, EDGE, &Load { conductance: 1.0 / R_FIXTURE, volts: v_fixture, c: 0.0 })
}

/// The model's typ waveform for an edge into a fixture voltage.
fn table(model: &Model, rising: bool, v_fixture: f64) -> &Waveform {
    model.waveforms.iter().find(|wave| wave.rising == rising && (wave.v_fixture[0] - v_fixture).abs() < 1e-9).expect("no such waveform")
}

/// Worst miss of the four typ waveforms against the hand edges, as a share of each swing.
fn worst_miss(model: &Model, show: bool) -> f64 {
    let mut worst = 0.0f64;
    for (rising, v_fixture) in [(true, 0.0), (true, SUPPLY), (false, 0.0), (false, SUPPLY)] {
        let hand = hand_edge(rising, v_fixture);
        let wave = table(model, rising, v_fixture);
        let swing = hand.end() - hand.start;
        if show {
            let kind = if rising { "rising" } else { "falling" };
            println!("  {kind} into 50 ohm to {v_fixture} V: {:.5} V to {:.5} V, tau {:.2} ps", hand.start, hand.end(), hand.tau() * 1e12);
        }
        for share in [0.5, 1.0, 2.0, 4.0] {
            let time = hand.closes_at() + share * hand.tau();
            let (expected, found) = (hand.at(time), wave.at(0, time));
            let miss = 100.0 * (found - expected).abs() / swing.abs();
            if show {
                println!("    at {:6.2} ps: hand {expected:.5} V, model {found:.5} V, error {miss:.3} % of the swing", time * 1e12);
            }
            worst = worst.max(miss);
        }
    }
    worst
}

#[test]
fn typ_waveforms_follow_the_rc_edge() {
    println!("the four typ waveforms against the RC edge of the switch, resistor and 1 pF into 50 ohm, within {EDGE_LIMIT_PCT} % of the swing");
    let worst = worst_miss(&model(), true);
    println!("  worst {worst:.3} %");
    assert!(worst <= EDGE_LIMIT_PCT, "worst miss {worst:.3} % of the swing");
}

#[test]
fn swapped_edges_fail_the_comparison() {
    println!("fault: rising and falling tables swapped, the hand comparison fails");
    let mut model = model();
    for wave in &mut model.waveforms {
        wave.rising = !wave.rising;
    }
    let worst = worst_miss(&model, false);
    println!("  worst {worst:.1} % of the swing");
    assert!(worst > 10.0 * EDGE_LIMIT_PCT);
}

#[test]
fn doubled_time_axis_fails_the_comparison() {
    println!("fault: the time axis of every table scaled by 2, the hand comparison fails");
    let mut model = model();
    for wave in &mut model.waveforms {
        wave.times.iter_mut().for_each(|time| *time *= 2.0);
    }
    let worst = worst_miss(&model, false);
    println!("  worst {worst:.1} % of the swing");
    assert!(worst > 10.0 * EDGE_LIMIT_PCT);
}

#[test]
fn switching_gives_the_switch_resistance() {
    println!("playback::switching, typ: after the switch closes the new K times its table gives the switch and resistor current, the other K is near 0");
    let model = model();
    let vtest = 1.0;
    for rising in [true, false] {
        let solved = playback::switching(&model, 0, rising, &playback::shape(&model, 0, playback::Method::NODES)).unwrap();
        let (resistor, hand, table) = if rising {
            (R_PULLUP, -vtest / (R_PULLUP + 2.0 * R_ON), model.pullup.at(0, vtest))
        } else {
            (R_PULLDOWN, vtest / (R_PULLDOWN + 2.0 * R_ON), model.pulldown.at(0, vtest))
        };

        // from ten time constants after the switch closes to the end of the table
        let edge = hand_edge(rising, 0.0);
        let settled = edge.closes_at() + 10.0 * edge.tau();
        let mut worst = (0.0f64, 0.0f64);
        let mut count = 0;
        for (index, &time) in solved.times.iter().enumerate() {
            if time < settled {
                continue;
            }
            let (on, other) = if rising { (solved.ku[index], solved.kd[index]) } else { (solved.kd[index], solved.ku[index]) };
            let error = common::error_pct(hand, on * table);
            worst = (worst.0.max(error), worst.1.max(other.abs()));
            count += 1;
        }
        let (on, other) = if rising { ("Ku", "Kd") } else { ("Kd", "Ku") };
        let last = solved.times.len() - 1;
        let shown = if rising { solved.ku[last] } else { solved.kd[last] };
        println!("  {} edge, {count} points from {:.0} ps: hand {hand:.5e} A through {resistor} ohm and two switches at {vtest} V,", if rising { "rising" } else { "falling" }, settled * 1e12);
        println!("    model {on} {shown:.5} x {table:.5e} A = {:.5e} A at the last point, worst error {:.3} %, worst |{other}| {:.2e}", shown * table, worst.0, worst.1);
        assert!(count > 0 && worst.0 <= 1.0 && worst.1 <= 0.01, "{on} error {:.3} %, |{other}| {:.3e}", worst.0, worst.1);
    }
}

#[test]
fn tables_meet_the_placement_target() {
    println!("every 2 ps sample of each ngspice trace, 1 ns after its start, within 0.1 % of the swing of the written table (plus six-digit rounding), at most 1000 points");
    let (pad_file, build) = built();
    let pad = Pad::load(pad_file).unwrap();
    let model = model();
    let count = ((TRAN_STOP - EDGE_AT) / WAVE_GRID).round() as usize;
    for (column, corner) in pad.corners.iter().enumerate() {
        let run = read_column(&pad, build, corner, wedge_ibis::simulate::Scope::Written).unwrap();
        for (wave, trace) in model.waveforms.iter().zip(&run.waves) {
            let reference = |time: f64| interpolate(&trace.times, &trace.volts, time + EDGE_AT);
            let swing = (reference(TRAN_STOP - EDGE_AT) - reference(0.0)).abs();
            let rounding = 100.0 * 5e-6 * wave.volts[column].iter().fold(0.0f64, |most, volts| most.max(volts.abs())) / swing;
            let worst = (0..=count).map(|i| i as f64 * WAVE_GRID).map(|time| 100.0 * (wave.at(column, time) - reference(time)).abs() / swing).fold(0.0, f64::max);
            println!("  {} [{}] into {} V: {} points, worst {worst:.4} % of the swing", corner.column, wave.keyword(), wave.v_fixture[column], wave.times.len());
            assert!(wave.times.len() <= WAVE_MOST_POINTS && worst <= WAVE_TARGET_PCT + rounding, "{worst:.4} % with {} points", wave.times.len());
        }
    }
}

/// Copies the shared build's run folders under a fresh folder and extracts a pad copy edited by `edit`.
fn extract_copy(case: &str, edit: impl Fn(&str) -> String) -> (common::Outcome, PathBuf) {
    extract_copy_with(case, edit, &[])
}

/// As extract_copy, with further arguments of extract.
fn extract_copy_with(case: &str, edit: impl Fn(&str) -> String, more: &[&str]) -> (common::Outcome, PathBuf) {
    let (_, source) = built();
    let folder = common::fresh(&format!("waveforms/{case}"));
    let build = folder.join("build");
    common::copy_tree(&source.join("runs"), &build.join("runs"));
    let pad = common::pad_copy("rdpad", &folder, "rdpad", edit);
    let mut arguments = vec!["extract", text(&pad), "--build", text(&build)];
    arguments.extend_from_slice(more);
    (common::wedge(&arguments), build)
}

fn with_left_out(text: &str) -> String {
    text.replace("enable = \"active_high\"\n", "enable = \"active_high\"\nleft_out = [\"waveforms\"]\n")
}

fn waveform_count(path: &Path) -> usize {
    let text = std::fs::read_to_string(path).unwrap();
    let keywords = text.lines().filter(|line| line.starts_with("[Rising Waveform]") || line.starts_with("[Falling Waveform]")).count();
    assert_eq!(keywords, common::read_ibs(path).models[0].waveforms.len());
    keywords
}

#[test]
fn left_out_waveforms_stay_in_the_candidate() {
    println!("left_out = [\"waveforms\"], extract --candidate: build/ibis/rdpad.ibs has no waveform tables, build/candidates/rdpad.ibs has all 28 (two edges into fourteen fixtures)");
    let (outcome, build) = extract_copy_with("left_out", with_left_out, &["--candidate"]);
    assert!(outcome.success, "extract failed:\n{}", outcome.stderr);
    let (written, candidate) = (build.join("ibis/rdpad.ibs"), build.join("candidates/rdpad.ibs"));
    let (written_count, candidate_count) = (waveform_count(&written), waveform_count(&candidate));
    println!("  written {written_count} waveform tables, candidate {candidate_count}");
    assert_eq!((written_count, candidate_count), (0, 28));

    // the rest of the model is the same
    let (mut left, whole) = (common::read_ibs(&written).models[0].clone(), common::read_ibs(&candidate).models[0].clone());
    left.waveforms = whole.waveforms.clone();
    assert!(left == whole, "the written model differs from the candidate beyond its waveforms");
}

/// Steps of up to 100 ps once each edge's own window has passed, where a test checks which
/// figures a bench prints and not their values.
const COARSE_TAIL: &str = "[verify]\nhalf_period = 10e-9\nmax_step = 100e-12\n";

#[test]
fn benches_on_a_model_without_waveforms() {
    println!("left_out = [\"waveforms\"]: the quick bench gives only the DC and AC figures, the tran bench stops and names --ibs, and runs on the candidate of extract --candidate");
    let (outcome, build) = extract_copy_with(
        "left_out_benches",
        |text| {
            assert!(text.contains("[verify]\n"), "rdpad.toml has no [verify] table");
            with_left_out(text).replace("[verify]\n", COARSE_TAIL)
        },
        &["--candidate"],
    );
    assert!(outcome.success, "extract failed:\n{}", outcome.stderr);
    let pad = build.parent().unwrap().join("rdpad.toml");
    let names = |stdout: &str| stdout.lines().filter_map(|line| line.split_once(" = ")).map(|(name, _)| name.to_string()).collect::<Vec<_>>();

    let quick = common::wedge(&["verify", text(&pad), "--bench", "quick", "--column", "typ", "--build", text(&build)]);
    assert!(quick.success, "quick failed:\n{}", quick.stderr);
    println!("  quick: {}", names(&quick.stdout).join(", "));
    assert_eq!(names(&quick.stdout), ["iv_err_pct", "clamp_err_pct", "ccomp_err_pct"]);

    let tran = common::wedge(&["verify", text(&pad), "--bench", "tran", "--column", "typ", "--build", text(&build)]);
    println!("  tran on the written model: {}", tran.stderr.lines().last().unwrap_or(""));
    assert!(!tran.success && tran.stderr.contains("--ibs"), "{}", tran.stderr);

    let candidate = build.join("candidates/rdpad.ibs");
    let tran = common::wedge(&["verify", text(&pad), "--bench", "tran", "--column", "typ", "--ibs", text(&candidate), "--build", text(&build)]);
    assert!(tran.success, "tran on the candidate failed:\n{}", tran.stderr);
    println!("  tran on the candidate: {}", names(&tran.stdout).join(", "));
    assert_eq!(names(&tran.stdout), ["delay_err_pct", "edge_err_pct"]);
}

#[test]
fn left_out_build_runs_the_ramp_pair_only() {
    println!("left_out = [\"waveforms\"] without --candidate: each edge's deck runs the first two fixtures, no candidate is written, the written model is byte-identical to the one extracted with --candidate from every fixture, and extract --candidate on these runs fails naming the missing fixture");
    let folder = common::fresh("waveforms/ramp_pair");
    let pad = common::pad_copy("rdpad", &folder, "rdpad", with_left_out);
    let build = folder.join("build");
    let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
    assert!(outcome.success, "build failed:\n{}", outcome.stderr);
    assert!(outcome.stderr.contains("first 2 of its 14 fixtures"), "the build does not say which fixtures it ran:\n{}", outcome.stderr);
    for edge in ["rising", "falling"] {
        let deck = std::fs::read_to_string(build.join(format!("runs/rdpad/typ/{edge}/deck.sp"))).unwrap();
        let trans = deck.lines().filter(|line| line.starts_with("tran ")).count();
        println!("  {edge} deck: {trans} transients");
        assert_eq!(trans, 2, "the {edge} deck runs {trans} transients");
    }
    assert!(!build.join("candidates/rdpad.ibs").exists(), "a candidate was written from two fixtures");
    let written = std::fs::read(build.join("ibis/rdpad.ibs")).unwrap();

    // the same pad description extracted with --candidate from the runs of every fixture
    let whole = folder.join("whole");
    common::copy_tree(&built().1.join("runs"), &whole.join("runs"));
    let outcome = common::wedge(&["extract", text(&pad), "--build", text(&whole), "--candidate"]);
    assert!(outcome.success, "extract --candidate failed:\n{}", outcome.stderr);
    assert!(written == std::fs::read(whole.join("ibis/rdpad.ibs")).unwrap(), "the written model differs between the two builds");
    assert_eq!(waveform_count(&whole.join("candidates/rdpad.ibs")), 28);
    println!("  written models byte-identical ({} bytes), candidate of --candidate with 28 waveform tables", written.len());

    let outcome = common::wedge(&["extract", text(&pad), "--build", text(&build), "--candidate"]);
    let last = outcome.stderr.lines().last().unwrap_or("");
    println!("  extract --candidate on the two-fixture runs: {last}");
    assert!(!outcome.success && last.contains("wave_rise_2.txt") && last.contains("--candidate"), "{}", outcome.stderr);
    assert!(!build.join("ibis/rdpad.ibs").exists(), "the failed extraction left a model behind");
}

#[test]
fn every_part_written_without_left_out() {
    println!("no left_out: build/ibis/rdpad.ibs and build/candidates/rdpad.ibs both hold the 28 waveform tables");
    let (outcome, build) = extract_copy("whole", str::to_string);
    assert!(outcome.success, "extract failed:\n{}", outcome.stderr);
    let written = build.join("ibis/rdpad.ibs");
    let candidate = build.join("candidates/rdpad.ibs");
    assert_eq!((waveform_count(&written), waveform_count(&candidate)), (28, 28));
    assert!(std::fs::read(&written).unwrap() == std::fs::read(&candidate).unwrap(), "the two files differ");
}

/// Builds rdpad from `netlist` (its text, written beside the pad copy) and returns the outcome and
/// the typ characterisation deck.
fn build_netlist(case: &str, netlist: &str) -> (common::Outcome, String) {
    let folder = common::fresh(&format!("waveforms/{case}"));
    let path = std::path::absolute(folder.join("rdpad.spi")).unwrap();
    std::fs::write(&path, netlist).unwrap();
    let pad = common::pad_copy("rdpad", &folder, "rdpad", |text| {
        text.lines().map(|line| if line.starts_with("netlist =") { format!("netlist = \"{}\"", path.display()) } else { line.to_string() }).collect::<Vec<_>>().join("\n")
    });
    let build = folder.join("build");
    let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
    let deck = std::fs::read_to_string(build.join("runs/rdpad/typ/off/deck.sp")).unwrap_or_default();
    (outcome, deck)
}

#[test]
fn transient_with_and_without_kit_diodes() {
    println!("rdpad with an idle kit diode builds with the kit's altermod lines; with that line filtered out it builds without them");
    let plain = std::fs::read_to_string("tests/cases/rdpad.spi").unwrap();
    let with_diode = plain.replace(".ends rdpad", "* idle kit diode, both ends on iovss\nxidle_diode iovss iovss dantenna\n\n.ends rdpad");
    assert_ne!(with_diode, plain, "rdpad.spi has no .ends rdpad line");

    let (outcome, deck) = build_netlist("kit_diode", &with_diode);
    println!("  with the diode: {}", outcome.stderr.lines().last().unwrap_or(""));
    assert!(outcome.success, "build failed:\n{}", outcome.stderr);
    assert!(deck.contains("altermod darea tt = 0") && deck.contains("altermod dperim tt = 0"), "no altermod lines in the deck");

    let bare: Vec<&str> = with_diode.lines().filter(|line| !line.starts_with("xidle_diode")).collect();
    println!("  the filter removed {} line", with_diode.lines().count() - bare.len());
    assert_eq!(with_diode.lines().count() - bare.len(), 1, "the filter removed no line");
    let (outcome, deck) = build_netlist("no_kit_diode", &bare.join("\n"));
    println!("  without it: {}", outcome.stderr.lines().last().unwrap_or(""));
    assert!(outcome.success, "build failed:\n{}", outcome.stderr);
    assert!(!deck.is_empty() && !deck.contains("altermod"), "altermod lines in a deck without kit diodes");
}
