// C_comp from the charge of a triangle ramp, on a pad with a narrow capacitance peak

mod common;

use common::{error_pct, text};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use wedge_ibis::charge::{HALF_FILE, RAMP_FILE};
use wedge_ibis::figures::swing_mean;
use wedge_ibis::pad::{Pad, COLUMNS};
use wedge_ibis::simulate::{ccomp_part, part_folder};

// element values of tests/cases/peakcap.spi and the supplies of peakcap.toml
const C_LINEAR: [f64; 4] = [0.1e-12, 0.2e-12, 0.3e-12, 0.4e-12];
const PEAK_CHARGE: f64 = 0.09e-12;
const PEAK_VOLTS: f64 = 1.32;
const PEAK_WIDTH: f64 = 0.03;
const SUPPLY: [f64; 3] = [3.3, 3.0, 3.6];
const LIMIT_PCT: f64 = 0.5;

/// Charge of the gnd clamp structure at `volts`: 0.4 pF and a tanh step of the peak.
fn gnd_clamp_charge(volts: f64) -> f64 {
    C_LINEAR[3] * volts + PEAK_CHARGE * ((volts - PEAK_VOLTS) / PEAK_WIDTH).tanh()
}

/// Hand mean of the gnd clamp part over 0 V to VDD: its charge at VDD less at 0 V, over VDD.
fn gnd_clamp_mean(column: usize) -> f64 {
    (gnd_clamp_charge(SUPPLY[column]) - gnd_clamp_charge(0.0)) / SUPPLY[column]
}

fn hand_c_comp(column: usize) -> f64 {
    C_LINEAR[..3].iter().sum::<f64>() + gnd_clamp_mean(column)
}

/// The capacitance at `volts`, for the bias grids that the case must tell apart.
fn capacitance(volts: f64) -> f64 {
    let sech = 1.0 / ((volts - PEAK_VOLTS) / PEAK_WIDTH).cosh();
    C_LINEAR.iter().sum::<f64>() + PEAK_CHARGE / PEAK_WIDTH * sech * sech
}

fn build(label: &str, edit: impl Fn(&str) -> String) -> (PathBuf, PathBuf) {
    let folder = common::fresh(&format!("ccomp_charge/{label}"));
    let pad = common::pad_copy("peakcap", &folder, "peakcap", edit);
    let build = folder.join("build");
    let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
    assert!(outcome.success, "build of {label} failed:\n{}", outcome.stderr);
    (pad, build)
}

static SENSED: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();
static CELL: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();

/// peakcap with its structures: C_comp and the parts from the sensed copy's ramp.
fn sensed() -> &'static (PathBuf, PathBuf) {
    SENSED.get_or_init(|| build("sensed", str::to_string))
}

/// peakcap without [structures]: C_comp from the ramp of the cell itself.
fn cell() -> &'static (PathBuf, PathBuf) {
    CELL.get_or_init(|| build("cell", |text| text[..text.find("[structures]").unwrap()].to_string()))
}

fn c_comp(build: &Path) -> [f64; 3] {
    let file = common::read_ibs(&build.join("ibis/peakcap.ibs"));
    wedge_ibis::ibis::rules::check(&file).unwrap();
    file.models[0].c_comp
}

#[test]
fn the_peak_moves_a_bias_grid() {
    println!("peakcap: the peak moves the trapezoid mean of 13 biases by over {LIMIT_PCT} % at every column, and that of 11 biases at typ, so the case tells the charge from a grid");
    for column in 0..3 {
        let hand = hand_c_comp(column);
        let grid = |count: usize| swing_mean(&(0..count).map(|index| capacitance(SUPPLY[column] * index as f64 / (count - 1) as f64)).collect::<Vec<f64>>());
        let (thirteen, eleven) = (grid(13), grid(11));
        println!("  {:<3} hand {:.5} pF, 13 biases {:.5} pF ({:.2} %), 11 biases {:.5} pF ({:.2} %)", COLUMNS[column], hand * 1e12, thirteen * 1e12, error_pct(hand, thirteen), eleven * 1e12, error_pct(hand, eleven));
        assert!(error_pct(hand, thirteen) > LIMIT_PCT);
        if column == 0 {
            assert!(error_pct(hand, eleven) > LIMIT_PCT);
        }
    }
}

#[test]
fn c_comp_from_the_sensed_copy_is_the_charge() {
    println!("peakcap with structures: the written C_comp within {LIMIT_PCT} % of the charge from 0 V to VDD over VDD, and the gnd clamp part within {LIMIT_PCT} % of its own");
    let (_, build) = sensed();
    let file = common::read_ibs(&build.join("ibis/peakcap.ibs"));
    let model = &file.models[0];
    let parts = model.c_comp_parts.expect("no C_comp parts");
    for column in 0..3 {
        let (hand, part_hand) = (hand_c_comp(column), gnd_clamp_mean(column));
        let (error, part_error) = (error_pct(hand, model.c_comp[column]), error_pct(part_hand, parts[3][column]));
        println!(
            "  {:<3} C_comp hand {:.5} pF, model {:.5} pF, error {error:.3} %; gnd clamp part hand {:.5} pF, model {:.5} pF, error {part_error:.3} %",
            COLUMNS[column],
            hand * 1e12,
            model.c_comp[column] * 1e12,
            part_hand * 1e12,
            parts[3][column] * 1e12
        );
        assert!(error <= LIMIT_PCT && part_error <= LIMIT_PCT);
    }
}

#[test]
fn c_comp_from_the_cell_is_the_charge() {
    println!("peakcap without structures: the written C_comp from the cell's own ramp within {LIMIT_PCT} % of the charge over VDD");
    let (_, build) = cell();
    let found = c_comp(build);
    for column in 0..3 {
        let hand = hand_c_comp(column);
        let error = error_pct(hand, found[column]);
        println!("  {:<3} hand {:.5} pF, model {:.5} pF, error {error:.3} %", COLUMNS[column], hand * 1e12, found[column] * 1e12);
        assert!(error <= LIMIT_PCT);
    }
}

/// Copies a build, changes the typ column's ramp table with `change`, reruns extract and returns
/// its error text and the ramp's run folder, after checking that it failed and left no .ibs.
fn extract_with(label: &str, original: &(PathBuf, PathBuf), change: impl Fn(&Path)) -> (String, PathBuf) {
    let (outcome, run, folder) = extract_changed(label, original, RAMP_FILE, change);
    assert!(!outcome.success, "extract passed");
    assert!(common::ibs_files(&folder).is_empty(), "{label} left {:?}", common::ibs_files(&folder));
    (outcome.stderr, run)
}

/// Copies a build, changes the typ column's table `file` with `change` and reruns extract.
fn extract_changed(label: &str, original: &(PathBuf, PathBuf), file: &str, change: impl Fn(&Path)) -> (common::Outcome, PathBuf, PathBuf) {
    let folder = common::fresh(&format!("ccomp_charge/{label}"));
    let pad_path = folder.join("peakcap.toml");
    std::fs::copy(&original.0, &pad_path).unwrap();
    let build = folder.join("build");
    common::copy_tree(&original.1, &build);
    let pad = Pad::load(&pad_path).unwrap();
    let run = part_folder(&build, &pad, "typ", ccomp_part(&pad));
    change(&run.join(file));
    let outcome = common::wedge(&["extract", text(&pad_path), "--build", text(&build)]);
    println!("  {}", outcome.stderr.lines().last().unwrap_or_default());
    (outcome, run, folder)
}

/// Scales the pad current of a ramp table by `factor`.
fn scale_pad_current(path: &Path, factor: f64) {
    let text = std::fs::read_to_string(path).unwrap();
    let mut lines = text.lines();
    let mut out = format!("{}\n", lines.next().unwrap());
    for line in lines {
        let mut values: Vec<f64> = line.split_whitespace().map(|word| word.parse().unwrap()).collect();
        values[2] *= factor;
        out.push_str(&values.iter().map(|value| format!("{value:.10e}")).collect::<Vec<_>>().join(" "));
        out.push('\n');
    }
    std::fs::write(path, out).unwrap();
}

#[test]
fn rate_check_holds_the_half_rate_ramp() {
    println!("extract: the half-rate ramp's charge 0.15 % over or under passes, 0.25 % over or under fails naming its table and the limit, and a missing one fails");
    for (label, factor, passes) in [("half_inside_over", 1.0015, true), ("half_inside_under", 0.9985, true), ("half_past_over", 1.0025, false), ("half_past_under", 0.9975, false)] {
        let (outcome, run, _) = extract_changed(label, sensed(), HALF_FILE, |path| scale_pad_current(path, factor));
        assert_eq!(outcome.success, passes, "{label}: {}", outcome.stderr);
        if !passes {
            assert!(outcome.stderr.contains(&run.join(HALF_FILE).display().to_string()) && outcome.stderr.contains("0.2 % limit"), "{label}: {}", outcome.stderr);
        }
    }
    let (outcome, run, _) = extract_changed("half_missing", cell(), HALF_FILE, |path| std::fs::remove_file(path).unwrap());
    assert!(!outcome.success && outcome.stderr.contains(&run.display().to_string()), "{}", outcome.stderr);
}

#[test]
fn missing_or_garbled_ramp_fails() {
    println!("extract: a missing ramp table, a garbled line in it and one column short each fail, naming the run folder");
    for (label, original) in [("sensed", sensed()), ("cell", cell())] {
        let cases: [(&str, Box<dyn Fn(&Path)>); 3] = [
            ("missing", Box::new(|path: &Path| std::fs::remove_file(path).unwrap())),
            ("garbled", Box::new(|path: &Path| {
                let text = std::fs::read_to_string(path).unwrap();
                let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
                lines[7] = lines[7].replacen('e', "x", 1);
                std::fs::write(path, lines.join("\n")).unwrap();
            })),
            ("short", Box::new(|path: &Path| {
                let text = std::fs::read_to_string(path).unwrap();
                let cut: String = text.lines().map(|line| format!("{}\n", line.trim_end().rsplit_once(' ').map_or(line, |(head, _)| head.trim_end()))).collect();
                std::fs::write(path, cut).unwrap();
            })),
        ];
        for (case, change) in cases {
            let (error, run) = extract_with(&format!("{label}_{case}"), original, change);
            assert!(error.contains(&run.display().to_string()), "{label} {case}: {error}");
        }
    }
}

#[test]
fn chargeless_ramp_fails() {
    println!("extract: a ramp without pad current, and one whose pad current is larger on the fall than on the rise, give C_comp at or below zero and fail");
    for (case, rise, fall) in [("zero", 0.0, 0.0), ("reversed", 1e-6, 2e-6)] {
        let (error, run) = extract_with(&format!("chargeless_{case}"), sensed(), |path| {
            let text = std::fs::read_to_string(path).unwrap();
            let mut lines = text.lines();
            let mut out = format!("{}\n", lines.next().unwrap());
            let turn = wedge_ibis::charge::ramp_turn(SUPPLY[0]);
            for line in lines {
                let mut values: Vec<f64> = line.split_whitespace().map(|word| word.parse().unwrap()).collect();
                values[2] = if values[0] <= turn { rise } else { fall };
                out.push_str(&values.iter().map(|value| format!("{value:.10e}")).collect::<Vec<_>>().join(" "));
                out.push('\n');
            }
            std::fs::write(path, out).unwrap();
        });
        assert!(error.contains(&run.display().to_string()) && error.contains("not above zero"), "{case}: {error}");
    }
}

/// The transistor and playback capacitances of each column from the quick bench's report lines.
fn quick_capacitances(report: &str) -> Vec<(String, f64, f64)> {
    report
        .lines()
        .filter(|line| line.contains("| ccomp_err_pct |"))
        .map(|line| {
            let cells: Vec<&str> = line.split('|').map(str::trim).collect();
            let words: Vec<&str> = cells[4].split_whitespace().collect();
            (cells[1].to_string(), words[1].parse::<f64>().unwrap() * 1e-12, words[4].parse::<f64>().unwrap() * 1e-12)
        })
        .collect()
}

#[test]
fn quick_bench_takes_the_charge() {
    println!("quick bench on peakcap: the transistor's capacitance over the swing within {LIMIT_PCT} % of the charge over VDD at every column, and the playback's within {LIMIT_PCT} % of the written C_comp");
    let (pad, build) = sensed();
    let outcome = common::wedge(&["verify", text(pad), "--bench", "quick", "--build", text(build)]);
    assert!(outcome.success, "verify failed:\n{}", outcome.stderr);
    let found = quick_capacitances(&outcome.stdout);
    assert_eq!(found.len(), 3, "{}", outcome.stdout);
    let written = c_comp(build);
    for (column, (name, transistor, playback)) in found.iter().enumerate() {
        assert_eq!(name, COLUMNS[column]);
        let hand = hand_c_comp(column);
        let (error, played) = (error_pct(hand, *transistor), error_pct(written[column], *playback));
        println!("  {name:<3} hand {:.5} pF, transistor {:.4} pF ({error:.3} %), playback {:.4} pF against C_comp {:.5} pF ({played:.3} %)", hand * 1e12, transistor * 1e12, playback * 1e12, written[column] * 1e12);
        assert!(error <= LIMIT_PCT && played <= LIMIT_PCT);
    }
}

/// The analysis lines of a rendered deck's control block, in order.
fn analyses(deck: &str) -> Vec<String> {
    deck.lines().map(str::trim).filter(|line| *line == "op" || ["dc ", "tran ", "ac "].iter().any(|start| line.starts_with(start))).map(str::to_string).collect()
}

/// Fails where a DC sweep follows a transient in `deck`.
fn sweeps_before_transients(label: &str, deck: &str) {
    let found = analyses(deck);
    let first_tran = found.iter().position(|line| line.starts_with("tran "));
    let last_dc = found.iter().rposition(|line| line.starts_with("dc "));
    println!("  {label}: {} analyses, last DC sweep {last_dc:?}, first transient {first_tran:?}", found.len());
    if let (Some(tran), Some(dc)) = (first_tran, last_dc) {
        assert!(dc < tran, "{label}: a DC sweep follows a transient:\n{}", found.join("\n"));
    }
}

#[test]
fn no_dc_sweep_follows_a_ramp() {
    println!("decks: in every characterisation deck of peakcap with and without structures and every quick deck, each C_comp ramp comes after the DC sweeps, as on the IHP pad a DC sweep after a transient was off");
    use wedge_ibis::simulate::{deck, Part, PARTS_IN_ORDER};
    use wedge_ibis::spice::{nodeset::State, Source};
    use wedge_ibis::verify::{self, Bench, Played, Schedule};
    for (label, original) in [("sensed", sensed()), ("cell", cell())] {
        let pad = Pad::load(&original.0).unwrap();
        let corner = &pad.corners[0];
        let source = Source::Own { netlist: pad.netlist.clone() };
        for part in PARTS_IN_ORDER {
            if part == Part::Parts && pad.structures.is_none() {
                continue;
            }
            let text = deck(&pad, corner, &source, part).unwrap();
            if part == ccomp_part(&pad) {
                assert!(text.contains(RAMP_FILE), "{label} {}: no ramp", part.name());
            }
            sweeps_before_transients(&format!("{label} {}", part.name()), &text);
        }
        let plan = Schedule::pattern(2e-12, 10e-9, true);
        let load = pad.verify_loads.iter().find(|load| load.quick).unwrap();
        for state in [State::Off, State::Low, State::High] {
            let text = verify::pad_deck(&pad, Bench::Quick, corner, &source, &plan, &[load], &Default::default(), Some(state)).unwrap();
            sweeps_before_transients(&format!("{label} quick transistor {state:?}"), &text);
        }
        let played = Played { path: "play.sp".into(), name: "play".into(), nodes: 0 };
        let text = verify::play_deck(&pad, Bench::Quick, corner, &played, &[("ku".into(), "pwl(0 0 1 0)".into()), ("kd".into(), "pwl(0 0 1 0)".into())], &plan, &[load]).unwrap();
        assert!(text.contains(RAMP_FILE), "{label} quick playback: no ramp");
        sweeps_before_transients(&format!("{label} quick playback"), &text);
    }
}
