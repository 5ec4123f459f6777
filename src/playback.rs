// Playback of an IBIS model as an ngspice subcircuit

use crate::ibis::{IbisFile, IvTable, Model, Waveform};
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
    match &model.c_comp_parts {
        Some(parts) => {
            // each part to its own reference rail
            for ((name, rail), part) in ["pullup", "pulldown", "power_clamp", "gnd_clamp"].iter().zip(["vdd", "vss", "vdd", "vss"]).zip(parts) {
                let _ = writeln!(text, "ccomp_{name} pad {rail} {:.6e}", part[column]);
            }
        }
        None => {
            let _ = writeln!(text, "ccomp pad vss {:.6e}", model.c_comp[column]);
        }
    }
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

/// Pullup and pulldown scale factors after an input edge, time zero at the edge.
#[derive(Debug, Clone)]
pub struct Switching {
    pub times: Vec<f64>,
    pub ku: Vec<f64>,
    pub kd: Vec<f64>,
}

fn slope(wave: &Waveform, column: usize, times: &[f64], index: usize) -> f64 {
    let last = times.len() - 1;
    let (before, after) = (index.saturating_sub(1), (index + 1).min(last));
    if after == before {
        return 0.0;
    }
    (wave.at(column, times[after]) - wave.at(column, times[before])) / (times[after] - times[before])
}

/// Ku(t) and Kd(t) of one edge and column from its two waveforms, with the C_comp current removed.
pub fn switching(model: &Model, column: usize, rising: bool) -> Result<Switching> {
    let waves: Vec<&Waveform> = model.waveforms.iter().filter(|wave| wave.rising == rising).collect();
    let kind = if rising { "rising" } else { "falling" };
    if waves.len() != 2 {
        bail!("model {} has {} {kind} waveforms, and the playback needs two", model.name, waves.len());
    }
    let (first, second) = (waves[0], waves[1]);
    if (first.v_fixture[column] - second.v_fixture[column]).abs() < 1e-6 && (first.r_fixture - second.r_fixture).abs() < 1e-9 {
        bail!("model {}: the two {kind} waveforms share one fixture", model.name);
    }
    let mut times: Vec<f64> = first.times.iter().chain(&second.times).copied().collect();
    times.sort_by(f64::total_cmp);
    times.dedup_by(|a, b| (*a - *b).abs() < 1e-18);

    let supply = model.voltage_range[column];
    let c_comp = model.c_comp[column];
    let mut found = Switching { times: Vec::new(), ku: Vec::new(), kd: Vec::new() };
    for index in 0..times.len() {
        let t = times[index];
        let mut rows = [[0.0; 3]; 2];
        for (row, wave) in [first, second].iter().enumerate() {
            let v = wave.at(column, t);
            let driven = (wave.v_fixture[column] - v) / wave.r_fixture
                - c_comp * slope(wave, column, &times, index)
                - model.gnd_clamp.at(column, v)
                - model.power_clamp.at(column, supply - v);
            rows[row] = [model.pullup.at(column, supply - v), model.pulldown.at(column, v), driven];
        }
        let det = rows[0][0] * rows[1][1] - rows[0][1] * rows[1][0];
        if det.abs() < 1e-15 {
            bail!("model {} column {column}: the {kind} waveforms give no solution at {t:e} s", model.name);
        }
        found.times.push(t);
        found.ku.push((rows[0][2] * rows[1][1] - rows[0][1] * rows[1][2]) / det);
        found.kd.push((rows[0][0] * rows[1][2] - rows[1][0] * rows[0][2]) / det);
    }
    Ok(found)
}

/// A pwl() source text for Ku or Kd over a pattern of input edges (time, rising), starting in the
/// state after a falling edge. Each edge's table runs until the next edge, and the last value holds.
pub fn pattern_pwl(rise: &Switching, fall: &Switching, pullup: bool, edges: &[(f64, bool)], stop: f64) -> String {
    let pick = |table: &Switching| if pullup { table.ku.clone() } else { table.kd.clone() };
    let (rise_values, fall_values) = (pick(rise), pick(fall));
    let mut points: Vec<(f64, f64)> = vec![(0.0, *fall_values.last().unwrap())];
    for (index, &(at, rising)) in edges.iter().enumerate() {
        let until = edges.get(index + 1).map_or(stop, |next| next.0);
        let (table, values) = if rising { (rise, &rise_values) } else { (fall, &fall_values) };
        for (time, value) in table.times.iter().zip(values) {
            let t = at + time;
            if t >= until {
                break;
            }
            if t > points.last().unwrap().0 {
                points.push((t, *value));
            }
        }
        let hold = points.last().unwrap().1;
        if until > points.last().unwrap().0 + 1e-15 {
            points.push((until - 1e-15, hold));
        }
    }
    if stop > points.last().unwrap().0 {
        let hold = points.last().unwrap().1;
        points.push((stop, hold));
    }
    let hold = points.last().unwrap();
    points.push((hold.0 * 2.0 + 1e-9, hold.1));
    let mut text = String::from("pwl(");
    for (index, (t, v)) in points.iter().enumerate() {
        if index % 4 == 0 {
            text.push_str("\n+ ");
        }
        let _ = write!(text, "{t:.6e} {v:.6e} ");
    }
    text.push(')');
    text
}
