// Integration test helpers

#![allow(dead_code)]

pub mod rc;
pub mod synthetic;

use std::path::{Path, PathBuf};
use std::process::Command;
use wedge_ibis::ibis::IbisFile;

pub struct Outcome {
    pub success: bool,
    pub stdout: String,
    pub stderr: String,
}

/// Runs the release binary from the crate root, where pad descriptions give their paths.
pub fn wedge(arguments: &[&str]) -> Outcome {
    let output = Command::new(env!("CARGO_BIN_EXE_wedge-ibis"))
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("cannot start wedge-ibis");
    Outcome {
        success: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    }
}

/// An empty folder target/test-builds/NAME, relative to the crate root.
pub fn fresh(name: &str) -> PathBuf {
    let folder = Path::new("target/test-builds").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Copies tests/cases/CASE.toml to FOLDER/STEM.toml with `edit` applied.
/// The netlist is given by absolute path in the copy, because a relative one is included
/// from ngspice's run folder and not found there (a listed miss in tests/rdpad.rs).
pub fn pad_copy(case: &str, folder: &Path, stem: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let text = std::fs::read_to_string(format!("tests/cases/{case}.toml")).unwrap();
    let absolute = format!("netlist = \"{}/tests/cases/", env!("CARGO_MANIFEST_DIR"));
    let text = edit(&text.replace("netlist = \"tests/cases/", &absolute));
    let path = folder.join(format!("{stem}.toml"));
    std::fs::write(&path, text).unwrap();
    path
}

pub fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

/// Every .ibs file under a folder.
pub fn ibs_files(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return found };
    for entry in entries.flatten() {
        let path = entry.path();
        if path.is_dir() {
            found.extend(ibs_files(&path));
        } else if path.extension().is_some_and(|extension| extension == "ibs") {
            found.push(path);
        }
    }
    found
}

pub fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap().flatten() {
        let target = to.join(entry.file_name());
        if entry.path().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

pub fn read_ibs(path: &Path) -> IbisFile {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
    wedge_ibis::ibis::reader::parse(&text).unwrap_or_else(|error| panic!("{}: {error:#}", path.display()))
}

/// Percentage difference against a hand value.
pub fn error_pct(hand: f64, model: f64) -> f64 {
    100.0 * (model - hand).abs() / hand.abs()
}

/// Admittance of a capacitor behind a resistor at `frequency`: conductance and susceptance.
pub fn series_rc(ohms: f64, farads: f64, frequency: f64) -> (f64, f64) {
    let omega = 2.0 * std::f64::consts::PI * frequency;
    let lag = omega * ohms * farads;
    (omega * lag * farads / (1.0 + lag * lag), omega * farads / (1.0 + lag * lag))
}
