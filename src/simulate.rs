// Simulate stage

use crate::netlist;
use crate::pad::{Corner, Pad, Role, PARTS};
use anyhow::{anyhow, Context};
use std::collections::BTreeMap;
use crate::spice::{self, runner::Job, Source};
use anyhow::Result;
use minijinja::context;
use std::path::{Path, PathBuf};

pub const DECK: &str = include_str!("../decks/characterise.sp");
pub const SWEEP_STEP: f64 = 0.01;
pub const FREQUENCY: f64 = 10e6;
pub use crate::pad::{TRAN_STEP, TRAN_STOP};
/// Fixture resistor during the sweeps: 30 mA drops 3 uV.
pub const R_SHORT: f64 = 1e-4;
pub const EDGE_AT: f64 = 1e-9;
pub const EDGE: f64 = 50e-12;
pub const BIASES: [&str; 3] = ["zero", "mid", "top"];
/// Driver states of the driven C_comp, reported beside the driver-off value.
pub const DRIVEN: [&str; 2] = ["low", "high"];
/// A fixture capacitor in the sweeps and AC runs, where no waveform wants one.
const IDLE_C: f64 = 1e-24;

/// Waveform file of one edge into one fixture.
pub fn wave_file(rising: bool, fixture: usize) -> String {
    format!("wave_{}_{fixture}.txt", if rising { "rise" } else { "fall" })
}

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

/// The sensed copy of the pad cell for the C_comp split, where the pad names its structures.
pub fn sensed_copy(pad: &Pad) -> Result<Option<netlist::SensedCopy>> {
    let Some(paths) = &pad.structures else { return Ok(None) };
    let text = std::fs::read_to_string(&pad.netlist).with_context(|| format!("cannot read {}", pad.netlist.display()))?;
    let structures: Vec<(String, String)> = PARTS.iter().zip(paths).map(|(part, path)| (part.to_string(), path.clone())).collect();
    let mut rails = BTreeMap::new();
    for port in &pad.ports {
        let role = match port.role {
            Role::PadPower | Role::CorePower => "power",
            Role::PadGround | Role::CoreGround => "ground",
            _ => continue,
        };
        rails.insert(port.name.to_ascii_lowercase(), role.to_string());
    }
    let pad_port = &pad.port(Role::Pad).name;
    let copy = netlist::sensed_copy(&text, &pad.cell, pad_port, &structures, &rails).map_err(|error| anyhow!("{}: {error}", pad.file.display()))?;
    Ok(Some(copy))
}

/// One line for each sense source: index, part, sign and source, for the extract stage.
pub fn sense_list(copy: &netlist::SensedCopy) -> String {
    copy.senses.iter().enumerate().map(|(index, sense)| format!("{index} {} {} {}\n", sense.part, sense.sign, sense.source)).collect()
}

pub fn deck(pad: &Pad, corner: &Corner, source: &Source) -> Result<String> {
    deck_with(pad, corner, source, None)
}

pub fn deck_with(pad: &Pad, corner: &Corner, source: &Source, sensed: Option<(&Path, &netlist::SensedCopy)>) -> Result<String> {
    let model = &pad.models[0];
    let (enable_on, enable_off) = spice::enable_levels(model, corner);
    let (start, stop) = sweep_range(pad);
    let biases: Vec<_> = BIASES.iter().zip(bias_volts(corner)).map(|(name, volts)| context! { name => name, volts => volts }).collect();
    let driven: Vec<_> = DRIVEN.iter().zip([0.0, corner.core_supply]).map(|(name, data)| context! { name => name, data => data }).collect();
    let mut waves = Vec::new();
    for rising in [true, false] {
        let (from, to) = if rising { (0.0, corner.core_supply) } else { (corner.core_supply, 0.0) };
        for (index, fixture) in pad.fixtures.iter().enumerate() {
            waves.push(context! {
                from => from, to => to, r => fixture.r, volts => fixture.v_share * corner.pad_supply,
                c => fixture.c.max(IDLE_C), file => wave_file(rising, index),
            });
        }
    }
    spice::render(
        DECK,
        context! {
            cell => pad.cell,
            column => corner.column,
            preamble => spice::preamble(pad, corner, source)? + &sensed.map(|(path, _)| format!(".include \"{}\"\n", path.display())).unwrap_or_default(),
            limits => spice::LIMITS,
            supplies => spice::supplies(pad, model, corner),
            enable_on => enable_on,
            enable_off => enable_off,
            core => corner.core_supply,
            pad_supply => corner.pad_supply,
            dut => spice::instance_of(pad, sensed.map_or(pad.cell.as_str(), |(_, copy)| copy.cell.as_str()), "dut", "pad", "data", "enable"),
            senses => sensed.map(|(_, copy)| copy.senses.iter().enumerate().map(|(index, sense)| context! { index => index, vector => format!("v.xdut.{}", sense.source) }).collect::<Vec<_>>()).unwrap_or_default(),
            fixture_c => pad.fixtures.iter().any(|fixture| fixture.c > 0.0),
            fixture_c_idle => IDLE_C,
            driven => driven,
            waves => waves,
            r_short => R_SHORT,
            edge_at => EDGE_AT,
            edge => EDGE,
            sweep_start => start,
            sweep_stop => stop,
            sweep_step => SWEEP_STEP,
            sweep_turn => crate::spice::output::split_points(start, SWEEP_STEP).0,
            sweep_next => crate::spice::output::split_points(start, SWEEP_STEP).1,
            biases => biases,
            frequency => FREQUENCY,
            tran_step => pad.tran_step,
            tran_stop => pad.tran_stop,
            transient_setup => pad.transient_setup.clone(),
        },
    )
}

pub fn sensed_path(build: &Path, pad: &Pad) -> PathBuf {
    build.join("netlists").join(format!("{}_sensed.spice", pad.name))
}

pub fn simulate(pad: &Pad, build: &Path, workers: usize) -> Result<()> {
    let environment = pad.kit.environment()?;
    let copy = sensed_copy(pad)?;
    let path = sensed_path(build, pad);
    if let Some(copy) = &copy {
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(&path, &copy.text)?;
    }
    let path = if copy.is_some() { path.canonicalize()? } else { path };
    let mut jobs = Vec::new();
    for corner in &pad.corners {
        jobs.push(Job {
            label: format!("{} {}", pad.name, corner.column),
            folder: run_folder(build, pad, &corner.column),
            deck: deck_with(
                pad,
                corner,
                &Source::Own { netlist: pad.kit.column_netlist(&pad.netlist, &pad.cell, corner, build)? },
                copy.as_ref().map(|copy| (path.as_path(), copy)),
            )?,
            environment: environment.clone(),
            files: copy.as_ref().map(|copy| vec![("senses.txt".to_string(), sense_list(copy))]).unwrap_or_default(),
        });
    }
    spice::runner::run_all(jobs, workers, "simulate")
}
