// Decks, runner and output reader

pub mod cache;
mod job;
pub mod nodeset;
pub mod output;
pub mod runner;

use crate::pad::{Corner, Level, Model, Pad, Role};
use anyhow::Result;
use std::fmt::Write;
use std::path::PathBuf;

pub use job::Job;

/// Fixture resistor during the sweeps: 30 mA drops 3 uV.
pub const R_SHORT: f64 = 1e-4;

/// Iteration and stepping limits, by count. gminsteps and srcsteps of 1 select ngspice's dynamic
/// gmin stepping and adaptive source stepping: from scratch, the IHP pad's falling waveforms at
/// max found no operating point through 50 fixed gmin steps, and did with the dynamic ones.
pub const LIMITS: &str = ".option itl1=500 itl2=500 itl4=50 gminsteps=1 srcsteps=1";

/// Where the device models and the cell come from.
pub enum Source {
    /// The kit layer's own .lib sections and the column's netlist.
    Own { netlist: PathBuf },
    /// signoff's header and netlist files, which set models, temperature and cells.
    Signoff { header: PathBuf, netlist: PathBuf },
}

/// Model loading, globals, netlist and temperature.
pub fn preamble(pad: &Pad, corner: &Corner, source: &Source) -> Result<String> {
    let mut text = String::new();
    match source {
        Source::Own { .. } => {
            for line in pad.kit.model_lines(corner)? {
                writeln!(text, "{line}")?;
            }
        }
        Source::Signoff { header, .. } => writeln!(text, ".include \"{}\"", header.display())?,
    }
    for global in &pad.globals {
        writeln!(text, ".global {}", global.net)?;
        writeln!(text, "vglobal_{} {} {} 0", sanitize(&global.net), global.net, global.tie)?;
    }
    match source {
        Source::Own { netlist } => {
            writeln!(text, ".include \"{}\"", netlist.display())?;
            writeln!(text, ".temp {}", corner.temp)?;
        }
        Source::Signoff { netlist, .. } => writeln!(text, ".include \"{}\"", netlist.display())?,
    }
    Ok(text)
}

pub fn sanitize(net: &str) -> String {
    net.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect()
}

fn level_volts(level: Level, corner: &Corner) -> f64 {
    match level {
        Level::Core => corner.core_supply,
        Level::PadSupply => corner.pad_supply,
        Level::Ground => 0.0,
    }
}

/// One source for each supply and static port, on a node of the port's name.
pub fn supplies(pad: &Pad, model: &Model, corner: &Corner) -> String {
    let mut text = String::new();
    for port in &pad.ports {
        let volts = match port.role {
            Role::PadPower => corner.pad_supply,
            Role::CorePower => corner.core_supply,
            Role::PadGround | Role::CoreGround => 0.0,
            Role::Static => level_volts(model.levels[&port.name], corner),
            _ => continue,
        };
        let _ = writeln!(text, "vsupply_{0} {0} 0 dc {1}", port.name, volts);
    }
    text
}

/// A pad instance with its pad, data and enable on the given nodes.
pub fn instance(pad: &Pad, name: &str, pad_node: &str, data_node: &str, enable_node: &str) -> String {
    instance_of(pad, &pad.cell, name, pad_node, data_node, enable_node)
}

/// As instance, of another subcircuit with the same ports (a sensed copy of the cell).
pub fn instance_of(pad: &Pad, cell: &str, name: &str, pad_node: &str, data_node: &str, enable_node: &str) -> String {
    let nodes: Vec<String> = pad
        .ports
        .iter()
        .map(|port| match port.role {
            Role::Pad => pad_node.to_string(),
            Role::Data => data_node.to_string(),
            Role::Enable => enable_node.to_string(),
            Role::Receiver | Role::Open => format!("{name}_{}", port.name),
            _ => port.name.clone(),
        })
        .collect();
    format!("x{name} {} {cell}", nodes.join(" "))
}

/// Enable levels (on, off) of a model at one column.
pub fn enable_levels(model: &Model, corner: &Corner) -> (f64, f64) {
    if model.enable_high {
        (corner.core_supply, 0.0)
    } else {
        (0.0, corner.core_supply)
    }
}

pub fn render(template: &str, context: minijinja::Value) -> Result<String> {
    let mut environment = minijinja::Environment::new();
    environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    environment.set_keep_trailing_newline(true);
    let text = environment.render_str(template, context)?;
    Ok(text)
}
