// Bad inputs fail clearly and leave no model

mod common;

use common::text;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use wedge_ibis::pad::Pad;

/// Line number of the first line of `text` that starts with `start`.
fn line_of(text: &str, start: &str) -> usize {
    text.lines().position(|line| line.starts_with(start)).unwrap_or_else(|| panic!("no line starts with {start:?}")) + 1
}

/// Plants models of an earlier build of the pad description named `stem` under build/ibis and
/// build/candidates.
fn plant_stale_models(build: &Path, stem: &str) -> Vec<PathBuf> {
    let stale = vec![build.join("ibis").join(format!("{stem}.ibs")), build.join("candidates").join(format!("{stem}.ibs"))];
    for path in &stale {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, "stale model of an earlier build\n").unwrap();
    }
    stale
}

/// Builds a damaged copy of rdpad.toml over the stale models of an earlier build and returns the
/// error text, the copy's path and its text.
fn build_damaged(case: &str, edit: impl Fn(&str) -> String) -> (String, PathBuf, String) {
    let folder = common::fresh(&format!("bad/{case}"));
    let pad = common::pad_copy("rdpad", &folder, case, edit);
    let build = folder.join("build");
    let stale = plant_stale_models(&build, case);
    assert_eq!(common::ibs_files(&folder).len(), 2);
    let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
    println!("  {}", outcome.stderr.trim());
    assert!(!outcome.success, "the build of {case} passed");
    assert!(stale.iter().all(|path| !path.exists()) && common::ibs_files(&folder).is_empty(), "{case} left {:?}", common::ibs_files(&folder));
    let copy = std::fs::read_to_string(&pad).unwrap();
    (outcome.stderr, pad, copy)
}

#[test]
fn garbled_description_with_its_own_file_name() {
    println!("a description that is not TOML, whose earlier build wrote odd_name.ibs and named it in [Source]: the failed build removes it");
    let folder = common::fresh("bad/not_toml");
    let pad = common::pad_copy("rdpad", &folder, "not_toml", |text| format!("{text}\n[[[broken\n"));
    let build = folder.join("build");
    let stale = build.join("ibis/odd_name.ibs");
    std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
    std::fs::write(&stale, format!("[Source]\nWritten by: wedge-ibis build {}\n", pad.display())).unwrap();
    let other = build.join("ibis/other_pad.ibs");
    std::fs::write(&other, "[Source]\nWritten by: wedge-ibis build pads/other_pad.toml\n").unwrap();
    let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
    println!("  {}", outcome.stderr.trim());
    assert!(!outcome.success);
    assert!(!stale.exists(), "the failed build left {}", stale.display());
    assert!(other.exists(), "the failed build removed another pad's model");
}

#[test]
fn unknown_kit() {
    println!("kit nokit: error names the file and the kit line, no .ibs");
    let (error, pad, copy) = build_damaged("nokit", |text| text.replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\""));
    let line = line_of(&copy, "kit =");
    assert!(error.contains(&format!("{} line {line}", pad.display())) && error.contains("nokit"), "{error}");
}

#[test]
fn port_missing_from_the_subcircuit() {
    println!("a port that the subcircuit lacks: error names the file, the line and the port, no .ibs");
    let (error, pad, copy) = build_damaged("ghost_port", |text| text.replace("p2c = \"receiver\"", "p2c = \"receiver\"\nghost = \"open\""));
    let line = line_of(&copy, "ghost =");
    assert!(error.contains(&format!("{} line {line}", pad.display())) && error.contains("ghost"), "{error}");
}

#[test]
fn subcircuit_port_without_role() {
    println!("a subcircuit port with no role: error names the file and the port, no .ibs");
    let (error, pad, _) = build_damaged("no_role", |text| text.replace("p2c = \"receiver\"\n", ""));
    assert!(error.contains(&pad.display().to_string()) && error.contains("p2c"), "{error}");
}

#[test]
fn subcircuit_port_without_role_names_the_line() {
    println!("a subcircuit port with no role: error names the [ports] line");
    let (error, pad, copy) = build_damaged("no_role_line", |text| text.replace("p2c = \"receiver\"\n", ""));
    let line = line_of(&copy, "[ports]");
    assert!(error.contains(&format!("{} line {line}", pad.display())), "{error}");
}

#[test]
fn unknown_key() {
    println!("an unknown key in a corner: error names the file, the line and the key, no .ibs");
    let (error, pad, copy) = build_damaged("unknown_key", |text| text.replace("temp = 125", "tmp = 125"));
    let line = line_of(&copy, "tmp =");
    assert!(error.contains(&format!("{} line {line}", pad.display())) && error.contains("tmp"), "{error}");
}

#[test]
fn missing_key() {
    println!("a missing key in a corner: error names the file, the corner's line and the key, no .ibs");
    let (error, pad, copy) = build_damaged("missing_key", |text| text.replace("temp = 125\n", ""));
    let line = line_of(&copy, "[corner.min]");
    assert!(error.contains(&format!("{} line {line}", pad.display())) && error.contains("temp"), "{error}");
}

#[test]
fn missing_top_key() {
    println!("a missing top-level key: error names the file, a line and the key, no .ibs");
    let (error, pad, _) = build_damaged("missing_cell", |text| text.replace("cell = \"rdpad\"\n", ""));
    assert!(error.contains(&format!("{} line ", pad.display())) && error.contains("cell"), "{error}");
}

#[test]
fn unknown_left_out_part() {
    println!("left_out = [\"ramp\"]: error names the file, the [[model]] line and the part, no .ibs");
    let (error, pad, copy) = build_damaged("left_out_ramp", |text| text.replace("enable = \"active_high\"\n", "enable = \"active_high\"\nleft_out = [\"ramp\"]\n"));
    let line = line_of(&copy, "[[model]]");
    assert!(copy.contains("left_out = [\"ramp\"]"));
    assert!(error.contains(&format!("{} line {line}", pad.display())) && error.contains("ramp"), "{error}");
}

#[test]
fn failed_ngspice_run() {
    println!("a netlist with a missing subcircuit: ngspice fails, the error names each run folder, the old .ibs is gone");
    let folder = common::fresh("bad/nosub");
    let pad_file = common::pad_copy("nosub", &folder, "nosub", str::to_string);
    let build = folder.join("build");
    let pad = Pad::load(&pad_file).unwrap();
    let stale = plant_stale(&build, &pad);
    let outcome = common::wedge(&["build", text(&pad_file), "--build", text(&build)]);
    println!("  {}", outcome.stderr.lines().last().unwrap_or(""));
    assert!(!outcome.success);
    for column in ["typ", "min", "max"] {
        let run = wedge_ibis::simulate::run_folder(&build, &pad, column);
        assert!(outcome.stderr.contains(&format!("ngspice failed in {}", run.display())), "{}", outcome.stderr);
    }
    assert!(!stale.exists() && common::ibs_files(&folder).is_empty());
}

static SIMULATED: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();

/// One real simulate of rdpad: pad copy and build folder, copied by each damage case.
fn simulated() -> &'static (PathBuf, PathBuf) {
    SIMULATED.get_or_init(|| {
        let folder = common::fresh("bad/simulated");
        let pad = common::pad_copy("rdpad", &folder, "rdpad", str::to_string);
        let build = folder.join("build");
        let outcome = common::wedge(&["simulate", text(&pad), "--build", text(&build)]);
        assert!(outcome.success, "simulate failed:\n{}", outcome.stderr);
        (pad, build)
    })
}

fn plant_stale(build: &Path, pad: &Pad) -> PathBuf {
    let stale = wedge_ibis::extract::ibis_path(build, pad);
    std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
    std::fs::write(&stale, "stale model of an earlier build\n").unwrap();
    stale
}

/// Copies the simulated build, damages typ's off_up.txt (the upper half of the driver-off
/// sweep), plants an old .ibs and runs extract.
/// Returns the error text and the damaged file.
fn extract_damaged(case: &str, damage: impl Fn(&str) -> String) -> (String, PathBuf) {
    let (pad_file, source) = simulated();
    let folder = common::fresh(&format!("bad/{case}"));
    let build = folder.join("build");
    common::copy_tree(source, &build);
    let pad = Pad::load(pad_file).unwrap();
    let off = wedge_ibis::simulate::run_folder(&build, &pad, "typ").join("off_up.txt");
    let original = std::fs::read_to_string(&off).unwrap();
    std::fs::write(&off, damage(&original)).unwrap();
    let stale = plant_stale(&build, &pad);

    let outcome = common::wedge(&["extract", text(pad_file), "--build", text(&build)]);
    println!("  {}", outcome.stderr.trim());
    assert!(!outcome.success, "extract of {case} passed");
    assert!(!stale.exists() && common::ibs_files(&folder).is_empty(), "{case} left an .ibs");
    assert!(outcome.stderr.contains(&off.display().to_string()), "{}", outcome.stderr);
    (outcome.stderr, off)
}

fn at_one_volt(line: &str) -> bool {
    line.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()).is_some_and(|volts| (volts - 1.0).abs() < 1e-9)
}

#[test]
fn garbled_ngspice_output() {
    println!("off_up.txt with a line \"1.0 abc\": extract names the file and line, the old .ibs is gone");
    let (error, off) = extract_damaged("garbled", |text| {
        text.lines().map(|line| if at_one_volt(line) { "1.0 abc" } else { line }).collect::<Vec<_>>().join("\n")
    });
    let line = line_of(&std::fs::read_to_string(&off).unwrap(), "1.0 abc");
    assert!(error.contains(&format!("{} line {line}", off.display())), "{error}");
}

#[test]
fn sweep_with_a_gap() {
    println!("off_up.txt with the 1.00 V point missing, a 20 mV step: extract names the file, the old .ibs is gone");
    extract_damaged("gap", |text| text.lines().filter(|line| !at_one_volt(line)).collect::<Vec<_>>().join("\n"));
}
