// rdpad model against hand calculation

mod common;

use common::{error_pct, text};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use wedge_ibis::ibis::Model;
use wedge_ibis::pad::COLUMNS;

// element values of tests/cases/rdpad.spi and the corners of rdpad.toml
const R_PULLDOWN: f64 = 500.0;
const R_PULLUP: f64 = 250.0;
const R_ON: f64 = 0.01;
const R_OFF: f64 = 1e9;
const R_LEAK: f64 = 1e6;
const C_PAD: f64 = 1e-12;
const GND_DIODE: Diode = Diode { saturation: 1e-5, emission: 20.0 };
const POWER_DIODE: Diode = Diode { saturation: 2e-5, emission: 18.0 };
const SUPPLY: [f64; 3] = [3.3, 3.0, 3.6];
const TEMP: [f64; 3] = [25.0, 125.0, -40.0];
const R_FIXTURE: f64 = 50.0;

struct Diode {
    saturation: f64,
    emission: f64,
}

impl Diode {
    /// Anode-to-cathode current; IS does not scale with temperature (xti=0, eg=0).
    fn current(&self, volts: f64, celsius: f64) -> f64 {
        let thermal = 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19;
        self.saturation * ((volts / (self.emission * thermal)).exp() - 1.0)
    }
}

/// Pad current with the driver off: clamps, leakage and both open driver branches.
fn off_current(column: usize, vpad: f64) -> f64 {
    let (supply, celsius) = (SUPPLY[column], TEMP[column]);
    -GND_DIODE.current(-vpad, celsius)
        + POWER_DIODE.current(vpad - supply, celsius)
        + vpad / R_LEAK
        + vpad / (R_PULLDOWN + R_OFF + R_ON)
        + (vpad - supply) / (R_PULLUP + 2.0 * R_OFF)
}

fn parallel(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

static BUILD: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();

/// One build of rdpad shared by the tests: pad copy and build folder.
fn built() -> &'static (PathBuf, PathBuf) {
    BUILD.get_or_init(|| {
        let folder = common::fresh("rdpad/first");
        let pad = common::pad_copy("rdpad", &folder, "rdpad", str::to_string);
        let build = folder.join("build");
        let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
        assert!(outcome.success, "build failed:\n{}", outcome.stderr);
        (pad, build)
    })
}

fn ibs_path(build: &Path) -> PathBuf {
    build.join("ibis/rdpad.ibs")
}

fn model() -> Model {
    let file = common::read_ibs(&ibs_path(&built().1));
    wedge_ibis::ibis::rules::check(&file).unwrap();
    file.models[0].clone()
}

/// Prints and checks one value of each column against its hand value.
fn compare(unit: &str, limit_pct: f64, pairs: [(f64, f64); 3]) {
    for (column, (hand, value)) in pairs.iter().enumerate() {
        let error = error_pct(*hand, *value);
        println!("  {:<3} hand {hand:.5e} {unit}, model {value:.5e} {unit}, error {error:.3} %", COLUMNS[column]);
        assert!(error <= limit_pct, "{} column: {value:e} {unit} against {hand:e} {unit} ({error:.3} %)", COLUMNS[column]);
    }
}

#[test]
fn pulldown_at_one_volt() {
    println!("[Pulldown] at 1.0 V against 1 V / (500 ohm + two switches), less the open branch");
    let model = model();
    let hand = 1.0 / (R_PULLDOWN + 2.0 * R_ON) - 1.0 / (R_PULLDOWN + R_OFF + R_ON);
    compare("A", 0.5, std::array::from_fn(|column| (hand, model.pulldown.at(column, 1.0))));
}

#[test]
fn pullup_at_one_volt_below_the_supply() {
    println!("[Pullup] at Vtable 1.0 V against -1 V / (250 ohm + two switches), less the open branch");
    let model = model();
    let hand = -1.0 / (R_PULLUP + 2.0 * R_ON) + 1.0 / (R_PULLUP + 2.0 * R_OFF);
    compare("A", 0.5, std::array::from_fn(|column| (hand, model.pullup.at(column, 1.0))));
}

#[test]
fn gnd_clamp_below_ground() {
    println!("[GND Clamp] at -3.0 V against the diode equation at each column's temperature");
    let model = model();
    compare("A", 2.0, std::array::from_fn(|column| (off_current(column, -3.0), model.gnd_clamp.at(column, -3.0))));
}

#[test]
fn power_clamp_above_the_supply() {
    println!("[POWER Clamp] at Vtable -3.0 V against the diode equation at VDD + 3.0 V");
    let model = model();
    compare("A", 2.0, std::array::from_fn(|column| (off_current(column, SUPPLY[column] + 3.0), model.power_clamp.at(column, -3.0))));
}

#[test]
fn c_comp_is_the_pad_capacitor() {
    println!("C_comp against the 1 pF pad capacitor");
    let model = model();
    compare("F", 0.5, std::array::from_fn(|column| (C_PAD, model.c_comp[column])));
}

#[test]
fn ramp_is_an_rc_edge() {
    println!("[Ramp] against an RC edge into 50 ohm: dV = 0.6 of the swing, dt = (Rdrive || 50 ohm) C ln 4");
    let model = model();
    let (pullup, pulldown) = (R_PULLUP + 2.0 * R_ON, R_PULLDOWN + 2.0 * R_ON);

    // rising into 50 ohm to ground, falling into 50 ohm to the pad supply
    println!("  rising dV");
    compare("V", 3.0, std::array::from_fn(|column| (0.6 * SUPPLY[column] * R_FIXTURE / (pullup + R_FIXTURE), model.ramp_rise[column].dv)));
    println!("  rising dt");
    compare("s", 3.0, std::array::from_fn(|column| (parallel(pullup, R_FIXTURE) * C_PAD * 4f64.ln(), model.ramp_rise[column].dt)));
    println!("  falling dV");
    compare("V", 3.0, std::array::from_fn(|column| (0.6 * SUPPLY[column] * R_FIXTURE / (pulldown + R_FIXTURE), model.ramp_fall[column].dv)));
    println!("  falling dt");
    compare("s", 3.0, std::array::from_fn(|column| (parallel(pulldown, R_FIXTURE) * C_PAD * 4f64.ln(), model.ramp_fall[column].dt)));
}

#[test]
fn quick_bench_figures_are_small() {
    println!("verify --bench quick --column typ prints iv_err_pct, clamp_err_pct and ccomp_err_pct under 5 %");
    let (pad, build) = built();
    let outcome = common::wedge(&["verify", text(pad), "--bench", "quick", "--column", "typ", "--build", text(build)]);
    assert!(outcome.success, "verify failed:\n{}", outcome.stderr);
    for name in ["iv_err_pct", "clamp_err_pct", "ccomp_err_pct"] {
        let line = outcome.stdout.lines().find(|line| line.split('=').next().map(str::trim) == Some(name));
        let line = line.unwrap_or_else(|| panic!("no {name} line in:\n{}", outcome.stdout));
        let value: f64 = line.split_once('=').unwrap().1.trim().parse().unwrap_or_else(|_| panic!("cannot read {line:?}"));
        println!("  {name} = {value:.6}");
        assert!(value < 5.0, "{name} = {value}");
    }
}

#[test]
fn rebuild_is_byte_identical() {
    println!("a second build of the same pad description into another folder writes the same .ibs bytes");
    let (pad, first_build) = built();
    let first = std::fs::read(ibs_path(first_build)).unwrap();
    let build = common::fresh("rdpad/second");
    let outcome = common::wedge(&["build", text(pad), "--build", text(&build)]);
    assert!(outcome.success, "build failed:\n{}", outcome.stderr);
    let second = std::fs::read(ibs_path(&build)).unwrap();
    assert!(first == second, "the two builds differ");
}

#[test]
fn relative_netlist_path_builds() {
    println!("tests/cases/rdpad.toml with its netlist relative to the crate root builds");
    let folder = common::fresh("rdpad/relative");
    let outcome = common::wedge(&["build", "tests/cases/rdpad.toml", "--build", text(&folder)]);
    assert!(outcome.success, "build failed:\n{}", outcome.stderr);
    assert!(ibs_path(&folder).is_file());
}
