// rdpad quick and tran benches

mod common;

use common::rc::{HandEdge, Load};
use common::text;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use wedge_ibis::figures::{CCOMP_LIMIT_PCT, IV_LIMIT_PCT};
use wedge_ibis::pad::{Pad, COLUMNS};
use wedge_ibis::simulate::EDGE;
use wedge_ibis::timing::DELAY_LIMIT_PCT;
use wedge_ibis::verify::{schedule, MISS};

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

#[test]
fn tran_bench_on_rdpad() {
    println!("verify --bench tran --column typ on 100 ohm to VDD/2 and 2 pF: delay_err_pct and edge_err_pct as name = value, each under 5 %");
    let (pad, build) = built();
    let found = verify(&["verify", text(pad), "--bench", "tran", "--column", "typ", "--build", text(build)]);
    expect(&found, &[(TRAN_FIGURES[0], DELAY_LIMIT_PCT), (TRAN_FIGURES[1], EDGE_LIMIT_PCT)]);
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

#[test]
fn duty_cycle_of_every_load_and_column() {
    println!("tran bench report: a duty-cycle row for each load and column, against 50 % plus the hand delay difference over the period");
    let folder = common::fresh("benches/duty");
    let outcome = common::wedge(&["verify", text(&built().0), "--bench", "tran", "--ibs", text(&ibs()), "--build", text(&folder)]);
    assert!(outcome.success, "verify failed:\n{}", outcome.stderr);
    let report = std::fs::read_to_string(folder.join("reports/rdpad.tran.given.md")).unwrap();
    let pad = Pad::load(&built().0).unwrap();
    let model = common::read_ibs(&ibs()).models[0].clone();
    let loads: Vec<_> = pad.verify_loads.iter().collect();
    let rows = table_rows(&report, "| Column | Load | Duty cycle");
    let delays = table_rows(&report, "| Column | Load | Edge | Delay");
    assert_eq!(rows.len(), COLUMNS.len() * loads.len(), "duty-cycle rows:\n{report}");

    for (column, name) in COLUMNS.iter().enumerate() {
        let half = schedule(Some(&model), column, SUPPLY[column], &loads).half;
        for load in &loads {
            let hand_load = Load { conductance: load.r.map_or(0.0, |r| 1.0 / r), volts: load.v_share * SUPPLY[column], c: load.c };
            let delay = |rising: bool| HandEdge::new(rising, SUPPLY[column], CORE[column], EDGE, &hand_load).crossing(0.5) - EDGE / 2.0;
            let (rise, fall) = (delay(true), delay(false));
            let hand = 100.0 * (half + fall - rise) / (2.0 * half);
            let row = rows.iter().find(|row| row[0] == *name && row[1] == load.name).unwrap_or_else(|| panic!("no row for {name} {}", load.name));
            let (transistor, playback) = (number(&row[2]), number(&row[3]));
            println!(
                "  {name} {:<9} hand {hand:.3} % (rise {:.1} ps, fall {:.1} ps, half period {:.1} ns), transistor {transistor:.3} %, playback {playback:.3} %",
                load.name,
                rise * 1e12,
                fall * 1e12,
                half * 1e9
            );
            assert!((transistor - hand).abs() <= 0.1 && (playback - transistor).abs() <= 0.1, "{name} {}: duty cycle off the hand value", load.name);

            // the delays under the duty cycle
            for (edge, hand_delay) in [("rising", rise), ("falling", fall)] {
                let row = delays.iter().find(|row| row[0] == *name && row[1] == load.name && row[2] == edge).expect("no delay row");
                let found = number(&row[3]) * 1e-12;
                assert!((found - hand_delay).abs() <= (0.02 * hand_delay).max(2e-12), "{name} {} {edge}: delay {found:e} s, hand {hand_delay:e} s", load.name);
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

#[test]
fn transistor_failure_exits_non_zero() {
    println!("verify of a pad whose netlist stops ngspice: quick and tran exit non-zero and name the transistor side");
    let folder = common::fresh("benches/nosub");
    let pad = common::pad_copy("nosub", &folder, "nosub", |text| format!("{text}\n[[verify_load]]\nname = \"r100_half\"\nr = 100\nv_share = 0.5\nquick = true\n"));
    for bench in ["quick", "tran"] {
        let outcome = common::wedge(&["verify", text(&pad), "--bench", bench, "--column", "typ", "--ibs", text(&ibs()), "--build", text(&folder)]);
        println!("  {bench}: {}", outcome.stderr.lines().last().unwrap_or(""));
        assert!(!outcome.success, "{bench} passed:\n{}", outcome.stdout);
        assert!(outcome.stderr.contains("transistor side failed"), "{}", outcome.stderr);
    }
}
