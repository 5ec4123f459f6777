// Simulate stage

use crate::pad::{Corner, Pad};
use crate::spice::{self, runner::Job, Source};
use anyhow::Result;
use minijinja::context;
use std::path::{Path, PathBuf};

pub const DECK: &str = include_str!("../decks/characterise.sp");
pub const SWEEP_STEP: f64 = 0.01;
pub const FREQUENCY: f64 = 10e6;
pub const R_FIXTURE: f64 = 50.0;
/// Fixture resistor during the sweeps: 30 mA drops 3 uV.
pub const R_SHORT: f64 = 1e-4;
pub const EDGE_AT: f64 = 1e-9;
pub const EDGE: f64 = 50e-12;
pub const TRAN_STEP: f64 = 5e-12;
pub const TRAN_STOP: f64 = 20e-9;
pub const BIASES: [&str; 3] = ["zero", "mid", "top"];

/// The pad sweep covers the shared axis of every column: VDDmin - 2 VDDmax to 2 VDDmax.
pub fn sweep_range(pad: &Pad) -> (f64, f64) {
    let (least, most) = pad.supply_span();
    (round_mv(least - 2.0 * most), round_mv(2.0 * most))
}

pub fn round_mv(volts: f64) -> f64 {
    (volts * 1000.0).round() / 1000.0
}

pub fn run_folder(build: &Path, pad: &Pad, column: &str) -> PathBuf {
    build.join("runs").join(&pad.name).join(column).join("characterise")
}

pub fn bias_volts(corner: &Corner) -> [f64; 3] {
    [0.0, corner.pad_supply / 2.0, corner.pad_supply]
}

pub fn deck(pad: &Pad, corner: &Corner, source: &Source) -> Result<String> {
    let model = &pad.models[0];
    let (enable_on, enable_off) = spice::enable_levels(model, corner);
    let (start, stop) = sweep_range(pad);
    let biases: Vec<_> = BIASES.iter().zip(bias_volts(corner)).map(|(name, volts)| context! { name => name, volts => volts }).collect();
    spice::render(
        DECK,
        context! {
            cell => pad.cell,
            column => corner.column,
            preamble => spice::preamble(pad, corner, source)?,
            limits => spice::LIMITS,
            supplies => spice::supplies(pad, model, corner),
            enable_on => enable_on,
            enable_off => enable_off,
            core => corner.core_supply,
            pad_supply => corner.pad_supply,
            dut => spice::instance(pad, "dut", "pad", "data", "enable"),
            r_fixture => R_FIXTURE,
            r_short => R_SHORT,
            edge_at => EDGE_AT,
            edge => EDGE,
            sweep_start => start,
            sweep_stop => stop,
            sweep_step => SWEEP_STEP,
            biases => biases,
            frequency => FREQUENCY,
            tran_step => TRAN_STEP,
            tran_stop => TRAN_STOP,
            transient_setup => pad.kit.transient_setup(),
        },
    )
}

pub fn simulate(pad: &Pad, build: &Path, workers: usize) -> Result<()> {
    let environment = pad.kit.environment()?;
    let mut jobs = Vec::new();
    for corner in &pad.corners {
        jobs.push(Job {
            label: format!("{} {}", pad.name, corner.column),
            folder: run_folder(build, pad, &corner.column),
            deck: deck(pad, corner, &Source::Own)?,
            environment: environment.clone(),
        });
    }
    spice::runner::run_all(jobs, workers, "simulate")
}
