// Simulate stage

use crate::charge;
use crate::netlist;
use crate::pad::{Corner, Pad, Role, PARTS};
use anyhow::{anyhow, Context};
use std::collections::BTreeMap;
use crate::spice::{self, Job, Source};
use anyhow::Result;
use minijinja::context;
use std::path::{Path, PathBuf};

pub const DECK: &str = include_str!("../decks/characterise.sp");
pub const SWEEP_STEP: f64 = 0.01;
pub const FREQUENCY: f64 = 10e6;
/// AC frequency of the C_comp parts' series resistance, where the edges of the waveforms lie.
pub const RC_FREQUENCY: f64 = 1e9;
pub use crate::pad::{TRAN_STEP, TRAN_STOP};
pub use crate::spice::R_SHORT;
pub const EDGE_AT: f64 = 1e-9;
pub const EDGE: f64 = 50e-12;
/// Biases of the driven capacitance, reported beside C_comp.
pub const BIASES: [&str; 3] = ["zero", "mid", "top"];
/// AC biases from 0 V to VDD of the sensed copy. Their capacitances split the share of the
/// instances that are none of the four structures between the power and gnd clamp parts, because
/// on the ramp the GPIO receiver's rail currents carry a shoot-through of up to 2 mA that differs
/// between the rise and the fall (its hysteresis), so they cannot tell which rail the charge
/// returns to.
pub const SPLIT_POINTS: usize = 13;

/// Names of the split biases in the deck's measures.
pub fn split_bias_names() -> Vec<String> {
    (0..SPLIT_POINTS).map(|index| format!("b{index}")).collect()
}

/// A fixture capacitor in the sweeps and AC runs, where no waveform wants one.
const IDLE_C: f64 = 1e-24;

/// Which waveform fixtures a build simulates.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Scope {
    /// every fixture of the pad description, for the candidate model with every part
    Candidate,
    /// the fixtures of the written model: every one, or only the first pair (the [Ramp] fixtures)
    /// where the pad description leaves the waveforms out
    Written,
}

/// How many of the pad's fixtures, from the first, a build of this scope simulates.
pub fn wave_count(pad: &Pad, scope: Scope) -> usize {
    if scope == Scope::Written && pad.models[0].left_out.iter().any(|part| part == "waveforms") {
        RAMP_FIXTURES
    } else {
        pad.fixtures.len()
    }
}

/// The first two fixtures, one resistor to 0 V and the same to the pad supply, give [Ramp].
pub const RAMP_FIXTURES: usize = 2;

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

/// The run folder of a column's driver-off part, where its C_comp and first sweep are.
pub fn run_folder(build: &Path, pad: &Pad, column: &str) -> PathBuf {
    part_folder(build, pad, column, Part::Off)
}

/// The operating point ahead of a column that starts from nodesets.
pub fn operating_point_folder(build: &Path, pad: &Pad, column: &str) -> PathBuf {
    column_folder(build, pad, column).join("operating_point")
}

pub fn bias_volts(corner: &Corner) -> [f64; 3] {
    [0.0, corner.pad_supply / 2.0, corner.pad_supply]
}

/// The part whose run gives C_comp: the sensed copy where the pad names its structures, so that
/// the total and the parts come from one ramp, else the driver-off run of the cell.
pub fn ccomp_part(pad: &Pad) -> Part {
    if pad.structures.is_some() { Part::Parts } else { Part::Off }
}

/// The sensed copy of the pad cell for the C_comp split, where the pad names its structures.
pub fn sensed_copy(pad: &Pad) -> Result<Option<netlist::SensedCopy>> {
    let Some(paths) = &pad.structures else { return Ok(None) };
    let text = std::fs::read_to_string(&pad.netlist).with_context(|| format!("cannot read {}", pad.netlist.display()))?;
    let structures: Vec<(String, String)> = PARTS.iter().zip(paths).filter_map(|(part, path)| Some((part.to_string(), path.clone()?))).collect();
    let rail_role = |role: Role| match role {
        Role::PadPower | Role::CorePower => Some("power".to_string()),
        Role::PadGround | Role::CoreGround => Some("ground".to_string()),
        _ => None,
    };
    let mut rails = BTreeMap::new();
    for port in &pad.ports {
        if let Some(role) = rail_role(port.role) {
            rails.insert(port.name.to_ascii_lowercase(), role);
        }
    }

    // globals take the role of the rail they are tied to
    let mut tied = BTreeMap::new();
    for global in &pad.globals {
        if let Some(role) = pad.ports.iter().find(|port| port.name == global.tie).and_then(|port| rail_role(port.role)) {
            tied.insert(global.net.to_ascii_lowercase(), role);
        }
    }
    let pad_port = &pad.port(Role::Pad).name;
    let copy = netlist::sensed_copy(&text, &pad.cell, pad_port, &structures, &rails, &tied).map_err(|error| anyhow!("{}: {error}", pad.file.display()))?;
    Ok(Some(copy))
}

/// One line for each sense source: index, part, sign and source, for the extract stage.
pub fn sense_list(copy: &netlist::SensedCopy) -> String {
    copy.senses.iter().enumerate().map(|(index, sense)| format!("{index} {} {} {}\n", sense.part, sense.sign, sense.source)).collect()
}

/// What one characterisation run of a column holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    /// the DC sweep with the driver off, and C_comp where the pad names no structures
    Off,
    /// the driven C_comp and the DC sweep with the driver low
    Low,
    /// the same with the driver high
    High,
    /// the rising waveform into each fixture
    Rising,
    /// the falling waveform into each fixture
    Falling,
    /// the driver-off triangle ramp of the sensed copy, for C_comp and its parts
    Parts,
}

pub const PARTS_IN_ORDER: [Part; 6] = [Part::Off, Part::Low, Part::High, Part::Rising, Part::Falling, Part::Parts];

impl Part {
    pub fn name(&self) -> &'static str {
        match self {
            Part::Off => "off",
            Part::Low => "low",
            Part::High => "high",
            Part::Rising => "rising",
            Part::Falling => "falling",
            Part::Parts => "ccomp_parts",
        }
    }

    /// The driver state that the run starts from, for its nodesets.
    pub fn state(&self) -> spice::nodeset::State {
        match self {
            Part::Off | Part::Parts => spice::nodeset::State::Off,
            Part::Low | Part::Rising => spice::nodeset::State::Low,
            Part::High | Part::Falling => spice::nodeset::State::High,
        }
    }
}

/// The deck of one part of a column, on the cell itself.
pub fn deck(pad: &Pad, corner: &Corner, source: &Source, part: Part) -> Result<String> {
    deck_with(pad, corner, source, part, None, "", Scope::Candidate)
}

/// The run folder of one part of a column.
pub fn part_folder(build: &Path, pad: &Pad, column: &str, part: Part) -> PathBuf {
    column_folder(build, pad, column).join(part.name())
}

/// The folder of a column's runs.
pub fn column_folder(build: &Path, pad: &Pad, column: &str) -> PathBuf {
    build.join("runs").join(&pad.name).join(column)
}

/// The folder of a column's C_comp parts run, on the sensed copy of the cell.
pub fn parts_folder(build: &Path, pad: &Pad, column: &str) -> PathBuf {
    part_folder(build, pad, column, Part::Parts)
}

/// The folder of a column's waveforms of one edge.
pub fn wave_folder(build: &Path, pad: &Pad, column: &str, rising: bool) -> PathBuf {
    part_folder(build, pad, column, if rising { Part::Rising } else { Part::Falling })
}

/// The pad's instance line in the characterisation deck.
fn dut_line(pad: &Pad, sensed: Option<&netlist::SensedCopy>) -> String {
    spice::instance_of(pad, sensed.map_or(pad.cell.as_str(), |copy| copy.cell.as_str()), "dut", "pad", "data", "enable")
}

pub fn deck_with(pad: &Pad, corner: &Corner, source: &Source, part: Part, sensed: Option<(&Path, &netlist::SensedCopy)>, nodesets: &str, scope: Scope) -> Result<String> {
    let model = &pad.models[0];
    let (enable_on, enable_off) = spice::enable_levels(model, corner);
    let (start, stop) = sweep_range(pad);
    let driven_biases: Vec<_> = BIASES.iter().zip(bias_volts(corner)).map(|(name, volts)| context! { name => name, volts => volts }).collect();
    let split_biases: Vec<_> = split_bias_names()
        .into_iter()
        .enumerate()
        .map(|(index, name)| context! { name => name, volts => corner.pad_supply * index as f64 / (SPLIT_POINTS - 1) as f64 })
        .collect();
    let state = match part {
        Part::Low => Some(context! { name => "low", data => 0.0 }),
        Part::High => Some(context! { name => "high", data => corner.core_supply }),
        _ => None,
    };
    let sweep = match part {
        Part::Off => Some("off"),
        Part::Low => Some("low"),
        Part::High => Some("high"),
        _ => None,
    };
    let mut waves = Vec::new();
    let edges: &[bool] = match part {
        Part::Rising => &[true],
        Part::Falling => &[false],
        _ => &[],
    };
    for &rising in edges {
        let (from, to) = if rising { (0.0, corner.core_supply) } else { (corner.core_supply, 0.0) };
        for (index, fixture) in pad.fixtures.iter().enumerate().take(wave_count(pad, scope)) {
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
            dut => dut_line(pad, sensed.map(|(_, copy)| copy)),
            nodesets => nodesets,
            part => part.name(),
            ccomp => ccomp_part(pad) == part,
            senses => sensed.map(|(_, copy)| copy.senses.iter().enumerate().map(|(index, sense)| context! { index => index, vector => format!("v.xdut.{}", sense.source) }).collect::<Vec<_>>()).unwrap_or_default(),
            fixture_c => pad.fixtures.iter().any(|fixture| fixture.c > 0.0),
            fixture_c_idle => IDLE_C,
            state => state,
            sweep => sweep,
            waves => waves,
            r_short => R_SHORT,
            edge_at => EDGE_AT,
            edge => EDGE,
            sweep_start => start,
            sweep_stop => stop,
            sweep_step => SWEEP_STEP,
            sweep_turn => crate::spice::output::split_points(start, SWEEP_STEP).0,
            sweep_next => crate::spice::output::split_points(start, SWEEP_STEP).1,
            split_biases => if part == Part::Parts { split_biases } else { Vec::new() },
            ramp_turn => charge::ramp_turn(corner.pad_supply),
            ramp_stop => 2.0 * charge::ramp_turn(corner.pad_supply),
            ramp_step => charge::ramp_step(),
            ramp_file => charge::RAMP_FILE,
            half_turn => 2.0 * charge::ramp_turn(corner.pad_supply),
            half_stop => 4.0 * charge::ramp_turn(corner.pad_supply),
            half_step => 2.0 * charge::ramp_step(),
            half_file => charge::HALF_FILE,
            rate_limit => charge::RATE_LIMIT_PCT,
            driven_biases => driven_biases,
            frequency => FREQUENCY,
            rc_frequency => RC_FREQUENCY,
            tran_step => pad.tran_step,
            tran_stop => pad.tran_stop,
            tran_max_step => pad.tran_max_step,
            tran_trtol => pad.tran_trtol,
            transient_setup => pad.transient_setup.clone(),
        },
    )
}

pub fn sensed_path(build: &Path, pad: &Pad) -> PathBuf {
    build.join("netlists").join(format!("{}_sensed.spice", pad.name))
}

pub fn simulate(pad: &Pad, build: &Path, workers: usize, scope: Scope) -> Result<()> {
    let environment = pad.kit.environment()?;
    let copy = sensed_copy(pad)?;
    let path = sensed_path(build, pad);
    if let Some(copy) = &copy {
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(&path, &copy.text)?;
    }
    let path = if copy.is_some() { path.canonicalize()? } else { path };
    let source = |corner: &Corner| -> Result<Source> { Ok(Source::Own { netlist: pad.kit.column_netlist(&pad.netlist, &pad.cell, corner, build)? }) };
    let columns: Vec<String> = pad.corners.iter().map(|corner| corner.column.clone()).collect();
    let points = spice::nodeset::operating_points(
        pad,
        &columns,
        &|corner| spice::preamble(pad, corner, &source(corner)?),
        &dut_line(pad, None),
        &|column| operating_point_folder(build, pad, column),
        &environment,
        None,
        workers,
        "simulate",
    )?;
    // Each column runs as three DC parts (driver off, low and high) and its rising and falling
    // waveforms, so that the runs spread over the workers and each starts from the nodesets of
    // its own driver state. The sense sources slow every analysis of the GPIO two to three times
    // over, so the sensed copy runs the driver-off ramp of C_comp and its parts alone.
    let count = wave_count(pad, scope);
    if count < pad.fixtures.len() {
        eprintln!("simulate: {} leaves its waveforms out, so each edge runs into the first {count} of its {} fixtures, from which [Ramp] comes; --candidate runs every fixture", pad.name, pad.fixtures.len());
    }
    let mut jobs = Vec::new();
    for part in [Part::Rising, Part::Falling, Part::Off, Part::Low, Part::High, Part::Parts] {
        // the slow corners of the last columns first
        for corner in pad.corners.iter().rev() {
            let sensed = match (part, &copy) {
                (Part::Parts, None) => continue,
                (Part::Parts, Some(copy)) => Some((path.as_path(), copy)),
                _ => None,
            };
            let nodesets = spice::nodeset::for_state(&points, &corner.column, part.state(), spice::nodeset::INSTANCE);
            jobs.push(Job {
                label: format!("{} {} {}", pad.name, corner.column, part.name()),
                folder: part_folder(build, pad, &corner.column, part),
                deck: deck_with(pad, corner, &source(corner)?, part, sensed, &nodesets, scope)?,
                environment: environment.clone(),
                files: sensed.map(|(_, copy)| vec![("senses.txt".to_string(), sense_list(copy))]).unwrap_or_default(),
                cache: None,
            });
        }
    }
    spice::runner::run_all(jobs, workers, "simulate")
}
