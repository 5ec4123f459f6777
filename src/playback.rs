// Playback of an IBIS model as an ngspice subcircuit

use crate::ibis::{IbisFile, IvTable, Model};
use crate::pad::COLUMNS;
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Subcircuit ports: pad, pullup and POWER clamp rail, pulldown and GND clamp rail,
/// and the pullup and pulldown scale nodes (0 off, 1 on).
pub const PORTS: &str = "pad vdd vss ku kd";

pub fn subckt_name(model: &Model, column: usize) -> String {
    format!("{}_{}", model.name, COLUMNS[column])
}

fn pwl(table: &IvTable, column: usize, argument: &str) -> String {
    let mut text = format!("pwl({argument}");
    for (index, volts) in table.volts.iter().enumerate() {
        if index % 3 == 0 {
            text.push_str("\n+ ");
        }
        let _ = write!(text, ", {volts:.6e}, {:.6e}", table.amps[column][index]);
    }
    text.push(')');
    text
}

pub fn subckt(file: &IbisFile, model: &Model, column: usize) -> String {
    let mut text = String::new();
    let name = subckt_name(model, column);
    let _ = writeln!(text, "* playback of {} column {} from {}", model.name, COLUMNS[column], file.file_name);
    let _ = writeln!(text, ".subckt {name} {PORTS}");
    let _ = writeln!(text, "bpulldown pad vss i = v(kd) * {}", pwl(&model.pulldown, column, "v(pad, vss)"));
    let _ = writeln!(text, "bpullup pad vdd i = v(ku) * {}", pwl(&model.pullup, column, "v(vdd, pad)"));
    let _ = writeln!(text, "bgnd_clamp pad vss i = {}", pwl(&model.gnd_clamp, column, "v(pad, vss)"));
    let _ = writeln!(text, "bpower_clamp pad vdd i = {}", pwl(&model.power_clamp, column, "v(vdd, pad)"));
    let _ = writeln!(text, "ccomp pad vss {:.6e}", model.c_comp[column]);
    let _ = writeln!(text, ".ends {name}");
    text
}

/// Writes build/play/PAD/MODEL_COLUMN.sp for every model and column of the file.
pub fn play(ibs: &Path, build: &Path) -> Result<Vec<PathBuf>> {
    let text = std::fs::read_to_string(ibs).with_context(|| format!("cannot read {}", ibs.display()))?;
    let file = crate::ibis::reader::parse(&text).with_context(|| format!("{}", ibs.display()))?;
    crate::ibis::rules::check(&file).with_context(|| format!("{}", ibs.display()))?;
    let stem = ibs.file_stem().and_then(|stem| stem.to_str()).unwrap_or("pad");
    let folder = build.join("play").join(stem);
    std::fs::create_dir_all(&folder)?;
    let mut written = Vec::new();
    for model in &file.models {
        if model.name.contains('/') {
            bail!("model name {} cannot be a file name", model.name);
        }
        for column in 0..3 {
            let path = folder.join(format!("{}.sp", subckt_name(model, column)));
            std::fs::write(&path, subckt(&file, model, column))?;
            written.push(path);
        }
    }
    Ok(written)
}
