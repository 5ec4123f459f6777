// IBIS model, writer, reader and rules

pub mod reader;
pub mod rules;
pub mod writer;

use crate::extract::tables::interpolate;

/// An I-V table with typ, min and max columns on one voltage axis.
#[derive(Debug, Clone, PartialEq)]
pub struct IvTable {
    pub volts: Vec<f64>,
    pub amps: [Vec<f64>; 3],
}

impl IvTable {
    /// The current of one column at a table voltage, as a simulator's linear interpolation gives it.
    pub fn at(&self, column: usize, volts: f64) -> f64 {
        interpolate(&self.volts, &self.amps[column], volts)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub dv: f64,
    pub dt: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Model {
    pub name: String,
    pub model_type: String,
    pub polarity: String,
    pub enable: String,
    pub c_comp: [f64; 3],
    pub temperature_range: [f64; 3],
    pub voltage_range: [f64; 3],
    pub pulldown: IvTable,
    pub pullup: IvTable,
    pub gnd_clamp: IvTable,
    pub power_clamp: IvTable,
    pub ramp_rise: [Ramp; 3],
    pub ramp_fall: [Ramp; 3],
    pub r_load: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub signal: String,
    pub model: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct IbisFile {
    pub file_name: String,
    pub file_rev: String,
    pub source: Vec<String>,
    pub notes: Vec<String>,
    pub component: String,
    pub manufacturer: String,
    pub package: [f64; 3],
    pub pins: Vec<Pin>,
    pub models: Vec<Model>,
}

pub const TABLE_NAMES: [&str; 4] = ["Pulldown", "Pullup", "GND Clamp", "POWER Clamp"];

impl Model {
    pub fn tables(&self) -> [(&'static str, &IvTable); 4] {
        [("Pulldown", &self.pulldown), ("Pullup", &self.pullup), ("GND Clamp", &self.gnd_clamp), ("POWER Clamp", &self.power_clamp)]
    }
}
