// rdpad quick and tran benches

mod common;

use common::rc::{HandEdge, Load, R_ON, R_PULLDOWN};
use common::text;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use wedge_ibis::figures::{CCOMP_LIMIT_PCT, IV_LIMIT_PCT};
use wedge_ibis::pad::{Pad, COLUMNS};
use wedge_ibis::simulate::EDGE;
use wedge_ibis::timing::DELAY_LIMIT_PCT;
use wedge_ibis::verify::MISS;

// columns of rdpad.toml
const SUPPLY: [f64; 3] = [3.3, 3.0, 3.6];
const CORE: [f64; 3] = [1.2, 1.08, 1.32];
/// The tran bench's second load, a lumped capacitor.
const C_LOAD: f64 = 2e-12;
/// 20 % to 80 % limit of the tran bench.
const EDGE_LIMIT_PCT: f64 = 5.0;
const QUICK_FIGURES: [&str; 5] = ["iv_err_pct", "clamp_err_pct", "ccomp_err_pct", "level_err_pct", "delay_err_pct"];
const TRAN_FIGURES: [&str; 2] = ["delay_err_pct", "edge_err_pct"];

static BUILD: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();

fn with_capacitor(text: &str) -> String {
    format!("{text}\n# tran-bench load, a lumped capacitor\n[[verify_load]]\nname = \"cap2p\"\nc = {C_LOAD:e}\n")
}

/// One build of rdpad with the capacitor load, shared by the tests: pad copy and build folder.
fn built() -> &'static (PathBuf, PathBuf) {
    BUILD.get_or_init(|| {
        let folder = common::fresh("benches/rdpad");
        let pad = common::pad_copy("rdpad", &folder, "rdpad", with_capacitor);
        let build = folder.join("build");
        let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
        assert!(outcome.success, "build failed:\n{}", outcome.stderr);
        (pad, build)
    })
}

fn ibs() -> PathBuf {
    built().1.join("ibis/rdpad.ibs")
}

/// The `name = value` lines of a verify run, in order.
fn figures(stdout: &str) -> Vec<(String, f64)> {
    stdout
        .lines()
        .filter_map(|line| line.split_once(" = "))
        .map(|(name, value)| (name.trim().to_string(), value.trim().parse().unwrap_or_else(|_| panic!("cannot read {name} = {value}"))))
        .collect()
}

fn verify(arguments: &[&str]) -> Vec<(String, f64)> {
    let outcome = common::wedge(arguments);
    assert!(outcome.success, "verify failed:\n{}", outcome.stderr);
    for line in outcome.stderr.lines().filter(|line| line.contains(" worst ")) {
        println!("  {line}");
    }
    figures(&outcome.stdout)
}

/// Checks the printed names and holds each value to its limit.
fn expect(found: &[(String, f64)], limits: &[(&str, f64)]) {
    let names: Vec<&str> = found.iter().map(|(name, _)| name.as_str()).collect();
    let wanted: Vec<&str> = limits.iter().map(|(name, _)| *name).collect();
    assert_eq!(names, wanted);
    for ((name, value), (_, limit)) in found.iter().zip(limits) {
        println!("  {name} = {value:.6} (limit {limit})");
        assert!(*value <= *limit, "{name} = {value}");
    }
}

#[test]
fn quick_bench_on_rdpad() {
    println!("verify tests/cases/rdpad.toml --bench quick --column typ: the five figures as name = value, each inside its limit");
    let found = verify(&["verify", "tests/cases/rdpad.toml", "--bench", "quick", "--column", "typ", "--build", text(&built().1)]);
    expect(&found, &[(QUICK_FIGURES[0], IV_LIMIT_PCT), (QUICK_FIGURES[1], IV_LIMIT_PCT), (QUICK_FIGURES[2], CCOMP_LIMIT_PCT), (QUICK_FIGURES[3], 1.0), (QUICK_FIGURES[4], DELAY_LIMIT_PCT)]);
}

static TRAN_TYP: OnceLock<Vec<(String, f64)>> = OnceLock::new();

/// One tran run of the written model at typ in the shared build, whose report the duty-cycle
/// test reads as its typ column.
fn tran_typ() -> &'static [(String, f64)] {
    TRAN_TYP.get_or_init(|| {
        let (pad, build) = built();
        verify(&["verify", text(pad), "--bench", "tran", "--column", "typ", "--build", text(build)])
    })
}

#[test]
fn tran_bench_on_rdpad() {
    println!("verify --bench tran --column typ on 100 ohm to VDD/2 and 2 pF: delay_err_pct and edge_err_pct as name = value, each under 5 %");
    let (pad, build) = built();
    let found = tran_typ();
    expect(found, &[(TRAN_FIGURES[0], DELAY_LIMIT_PCT), (TRAN_FIGURES[1], EDGE_LIMIT_PCT)]);

    // the playback into each of its own fixtures and the two-waveform playback are in the report
    let report = std::fs::read_to_string(build.join("reports/rdpad.tran.written.md")).unwrap();
    let fixtures = report.lines().filter(|line| line.starts_with("| typ | fixture")).count();
    let two_rows = report.lines().skip_while(|line| !line.starts_with("Playback of only")).skip(4).take_while(|line| line.starts_with('|')).count();
    println!("  report: {fixtures} fixture edges, {two_rows} two-waveform edges");
    assert_eq!(fixtures, 2 * Pad::load(pad).unwrap().fixtures.len());
    assert_eq!(two_rows, 4);
}

/// Rows of the report table whose header begins with `header`.
fn table_rows(report: &str, header: &str) -> Vec<Vec<String>> {
    let mut lines = report.lines().skip_while(|line| !line.starts_with(header)).skip(2);
    let mut rows = Vec::new();
    while let Some(line) = lines.next().filter(|line| line.starts_with('|')) {
        rows.push(line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect());
    }
    rows
}

fn number(cell: &str) -> f64 {
    cell.parse().unwrap_or_else(|_| panic!("cannot read {cell:?}"))
}

/// The tran bench's window for each edge, worked out from the schedule's rule and rdpad's element
/// values: 3 ns for the driver, the load charged at the pulldown's current at the pad supply, and
/// nine time constants of the load against the pulldown's resistance (the weaker branch) in
/// parallel with the load's resistor; at least 10 ns.
fn hand_half(load: &Load) -> f64 {
    let r_linear = R_PULLDOWN + 2.0 * R_ON;
    let charge = load.c * r_linear;
    let tau = load.c / (1.0 / r_linear + load.conductance);
    (3e-9 + charge + 9.0 * tau).max(10e-9)
}

#[test]
fn duty_cycle_of_every_load_and_column() {
    println!("tran bench report: each load and column against hand RC edges: delays, 20 % to 80 % times, and the duty cycle's deviation from 50 % within a tenth of its hand value");
    let folder = common::fresh("benches/duty");
    let pad = Pad::load(&built().0).unwrap();
    let loads: Vec<_> = pad.verify_loads.iter().collect();

    // run min and max side by side on one worker each, and take typ from the shared run of the
    // same decks
    let reports: Vec<String> = std::thread::scope(|scope| {
        let others: Vec<_> = COLUMNS[1..]
            .iter()
            .map(|column| {
                let build = folder.join(column);
                scope.spawn(move || {
                    let outcome = common::wedge(&["verify", text(&built().0), "--bench", "tran", "--column", column, "--ibs", text(&ibs()), "--jobs", "1", "--build", text(&build)]);
                    assert!(outcome.success, "verify at {column} failed:\n{}", outcome.stderr);
                    std::fs::read_to_string(build.join("reports/rdpad.tran.given.md")).unwrap()
                })
            })
            .collect();
        tran_typ();
        let typ = std::fs::read_to_string(built().1.join("reports/rdpad.tran.written.md")).unwrap();
        std::iter::once(typ).chain(others.into_iter().map(|other| other.join().unwrap())).collect()
    });
    println!("  typ from the shared --column typ run of the written model, min and max from --ibs runs of the same file");
    let (mut rows, mut edges) = (Vec::new(), Vec::new());
    for (column, report) in COLUMNS.iter().zip(&reports) {
        let found = table_rows(report, "| Column | Load | Duty cycle");
        assert!(found.len() == loads.len() && found.iter().all(|row| row[0] == *column), "duty-cycle rows at {column}:\n{report}");
        rows.extend(found);
        edges.extend(table_rows(report, "| Column | Load | Edge | Delay"));
    }
    assert_eq!(rows.len(), COLUMNS.len() * loads.len());

    for (column, name) in COLUMNS.iter().enumerate() {
        for load in &loads {
            let hand_load = Load { conductance: load.r.map_or(0.0, |r| 1.0 / r), volts: load.v_share * SUPPLY[column], c: load.c };
            let half = hand_half(&hand_load);
            let hand = |rising: bool| HandEdge::new(rising, SUPPLY[column], CORE[column], EDGE, &hand_load);
            let delay = |rising: bool| hand(rising).crossing(0.5) - EDGE / 2.0;
            let transition = |rising: bool| hand(rising).crossing(0.8) - hand(rising).crossing(0.2);
            let (rise, fall) = (delay(true), delay(false));
            let deviation = 100.0 * (fall - rise) / (2.0 * half);
            let row = rows.iter().find(|row| row[0] == *name && row[1] == load.name).unwrap_or_else(|| panic!("no row for {name} {}", load.name));
            let (transistor, playback) = (number(&row[2]) - 50.0, number(&row[3]) - 50.0);
            println!(
                "  {name} {:<9} half period {:.2} ns, rise {:.1} ps, fall {:.1} ps: deviation from 50 % hand {deviation:.4} points, transistor {transistor:.4}, playback {playback:.4}",
                load.name,
                half * 1e9,
                rise * 1e12,
                fall * 1e12
            );
            for (side, found) in [("transistor", transistor), ("playback", playback)] {
                assert!((found - deviation).abs() <= 0.1 * deviation.abs(), "{name} {} {side}: duty deviation {found:.4} points, hand {deviation:.4}", load.name);
            }

            // delays and 20 % to 80 % times under the duty cycle
            for (edge, rising) in [("rising", true), ("falling", false)] {
                let row = edges.iter().find(|row| row[0] == *name && row[1] == load.name && row[2] == edge).expect("no edge row");
                let (found_delay, found_transition) = (number(&row[3]) * 1e-12, number(&row[5]) * 1e-12);
                let (hand_delay, hand_transition) = (delay(rising), transition(rising));
                println!(
                    "    {edge}: delay {:.1} ps (hand {:.1}), 20-80 % {:.1} ps (hand {:.1})",
                    found_delay * 1e12,
                    hand_delay * 1e12,
                    found_transition * 1e12,
                    hand_transition * 1e12
                );
                assert!((found_delay - hand_delay).abs() <= (0.02 * hand_delay).max(2e-12), "{name} {} {edge}: delay {found_delay:e} s, hand {hand_delay:e} s", load.name);
                assert!((found_transition - hand_transition).abs() <= (0.02 * hand_transition).max(2e-12), "{name} {} {edge}: 20-80 % {found_transition:e} s, hand {hand_transition:e} s", load.name);
            }
        }
    }
}

fn garbled_copy(folder: &Path) -> PathBuf {
    let text = std::fs::read_to_string(ibs()).unwrap();
    let line = text.lines().find(|line| line.starts_with("C_comp") && line.split_whitespace().nth(1).is_some_and(|word| word.parse::<f64>().is_ok())).unwrap();
    let path = folder.join("garbled.ibs");
    std::fs::write(&path, text.replace(line, "C_comp            1.0e-12 one.0e-12 1.0e-12")).unwrap();
    path
}

#[test]
fn unreadable_playback_is_a_miss() {
    println!("verify --ibs with a garbled .ibs: every quick and tran figure is {MISS:e}, exit 0");
    let folder = common::fresh("benches/garbled");
    let garbled = garbled_copy(&folder);
    assert!(wedge_ibis::ibis::reader::parse(&std::fs::read_to_string(&garbled).unwrap()).is_err());
    let pad = &built().0;
    for (bench, names) in [("quick", &QUICK_FIGURES[..]), ("tran", &TRAN_FIGURES[..])] {
        let found = verify(&["verify", text(pad), "--bench", bench, "--column", "typ", "--ibs", text(&garbled), "--build", text(&folder)]);
        let shown: Vec<String> = found.iter().map(|(name, value)| format!("{name} = {value:e}")).collect();
        println!("  {bench}: {}", shown.join(", "));
        assert_eq!(found.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), names);
        assert!(found.iter().all(|(_, value)| *value == MISS), "{found:?}");
    }
}

/// A copy of the built model whose last [GND Clamp] row carries a current, which the rules refuse.
fn rule_breaking_copy(folder: &Path) -> PathBuf {
    let text = std::fs::read_to_string(ibs()).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let start = lines.iter().position(|line| line.starts_with("[GND Clamp]")).unwrap();
    let end = start + 1 + lines[start + 1..].iter().position(|line| line.starts_with('[')).unwrap();
    let last = (start..end).rev().find(|&index| !lines[index].starts_with('|') && !lines[index].trim().is_empty()).unwrap();
    let words: Vec<&str> = lines[last].split_whitespace().collect();
    println!("  last [GND Clamp] row {:?} gets 1.0e-6 A at typ", lines[last]);
    lines[last] = format!("{} 1.0e-6 {} {}", words[0], words[2], words[3]);
    let path = folder.join("rule_breaking.ibs");
    std::fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

#[test]
fn rule_breaking_model_is_a_miss() {
    println!("verify --ibs with a model whose last [GND Clamp] row is not zero: it reads, breaks a rule, and every quick figure is {MISS:e}, exit 0");
    let folder = common::fresh("benches/rule_breaking");
    let copy = rule_breaking_copy(&folder);
    let file = common::read_ibs(&copy);
    let error = wedge_ibis::ibis::rules::check(&file).unwrap_err();
    println!("  rules: {error}");
    let found = verify(&["verify", text(&built().0), "--bench", "quick", "--column", "typ", "--ibs", text(&copy), "--build", text(&folder)]);
    let shown: Vec<String> = found.iter().map(|(name, value)| format!("{name} = {value:e}")).collect();
    println!("  quick: {}", shown.join(", "));
    assert_eq!(found.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), QUICK_FIGURES);
    assert!(found.iter().all(|(_, value)| *value == MISS), "{found:?}");

    // the transistor side still ran, so a bench under signoff still reads its netlist
    for state in ["off", "low", "high"] {
        let log = folder.join(format!("runs/rdpad/typ/quick/pad_{state}/ngspice.log"));
        assert!(log.is_file(), "no transistor run at {}", log.display());
    }
    assert!(!folder.join("runs/rdpad/typ/quick/play").exists(), "a playback ran for a model that breaks a rule");
}

#[test]
fn transistor_failure_exits_non_zero() {
    println!("verify of a pad whose netlist stops ngspice: quick and tran exit non-zero and name the transistor side, with a good model and with a garbled one");
    let folder = common::fresh("benches/nosub");
    let pad = common::pad_copy("nosub", &folder, "nosub", |text| format!("{text}\n[[verify_load]]\nname = \"r100_half\"\nr = 100\nv_share = 0.5\nquick = true\n"));
    let garbled = garbled_copy(&folder);
    for (bench, model) in [("quick", ibs()), ("tran", ibs()), ("quick", garbled.clone()), ("tran", garbled)] {
        let outcome = common::wedge(&["verify", text(&pad), "--bench", bench, "--column", "typ", "--ibs", text(&model), "--build", text(&folder)]);
        println!("  {bench} with {}: {}", model.display(), outcome.stderr.lines().last().unwrap_or(""));
        assert!(!outcome.success, "{bench} passed:\n{}", outcome.stdout);
        assert!(outcome.stderr.contains("transistor side failed"), "{}", outcome.stderr);
    }
}

#[test]
fn quick_decks_without_edges_take_no_timing_from_the_model() {
    println!("quick bench: the driver-off and driver-high decks, and the driver-low deck without edges, are the same for two models' schedules; the driver-low deck with edges is not");
    use wedge_ibis::spice::nodeset::State;
    use wedge_ibis::verify::{pad_deck, Bench, Schedule};
    let pad = wedge_ibis::pad::Pad::load(std::path::Path::new("tests/cases/rdpad.toml")).unwrap();
    let corner = pad.corner("typ").unwrap();
    let source = wedge_ibis::spice::Source::Own { netlist: pad.netlist.clone() };
    let load = pad.verify_loads.iter().find(|load| load.quick).unwrap();
    let first = Schedule::pattern(1e-12, 10e-9, true);
    let second = Schedule::pattern(2e-12, 30e-9, true).spaced(200e-9, Some(1e-9));
    let deck = |plan: &Schedule, state: State| pad_deck(&pad, Bench::Quick, corner, &source, plan, &[load], &Default::default(), Some(state)).unwrap();
    for state in [State::Off, State::High] {
        assert_eq!(deck(&first, state), deck(&second, state), "{state:?}");
    }
    assert_ne!(deck(&first, State::Low), deck(&second, State::Low));
    let (mut quiet_first, mut quiet_second) = (first.clone(), second.clone());
    quiet_first.edges_wanted = false;
    quiet_second.edges_wanted = false;
    assert_eq!(deck(&quiet_first, State::Low), deck(&quiet_second, State::Low));
}
