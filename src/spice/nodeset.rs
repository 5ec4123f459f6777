// Nodesets from one operating point

use super::Job;
use crate::pad::{Corner, Pad};
use anyhow::{anyhow, bail, Context, Result};
use minijinja::context;
use std::path::Path;

pub const DECK: &str = include_str!("../../decks/operating_point.sp");
/// The instance name of the pad in the operating-point deck.
pub const INSTANCE: &str = "xdut";

/// The node voltages inside the pad instance, by path below it, from the ASCII raw file that
/// the operating-point deck writes. Device-internal nodes (names with #) are left out.
pub fn read(path: &Path) -> Result<Vec<(String, f64)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("missing {}", path.display()))?;
    let lines: Vec<&str> = text.lines().collect();
    let shown = path.display();
    let count: usize = lines
        .iter()
        .find_map(|line| line.strip_prefix("No. Variables:"))
        .and_then(|rest| rest.trim().parse().ok())
        .ok_or_else(|| anyhow!("{shown}: no variable count"))?;
    let names_at = lines.iter().position(|line| line.trim() == "Variables:").ok_or_else(|| anyhow!("{shown}: no variable list"))?;
    let values_at = lines.iter().position(|line| line.trim() == "Values:").ok_or_else(|| anyhow!("{shown}: no values"))?;
    if values_at != names_at + count + 1 || lines.len() < values_at + 1 + count {
        bail!("{shown}: {count} variables, but the file does not hold {count} names and values");
    }
    let prefix = format!("v({INSTANCE}.");
    let mut found = Vec::new();
    for index in 0..count {
        let name = lines[names_at + 1 + index].split_whitespace().nth(1).ok_or_else(|| anyhow!("{shown}: garbled variable line {}", names_at + 2 + index))?;
        let mut words = lines[values_at + 1 + index].split_whitespace();
        if index == 0 {
            words.next();
        }
        let value: f64 = words
            .next()
            .and_then(|word| word.parse().ok())
            .filter(|value: &f64| value.is_finite())
            .ok_or_else(|| anyhow!("{shown}: no value for {name}"))?;
        if let Some(inner) = name.strip_prefix(&prefix).and_then(|rest| rest.strip_suffix(')')) {
            if !inner.contains('#') {
                found.push((inner.to_string(), value));
            }
        }
    }
    if found.is_empty() {
        bail!("{shown}: no node voltage inside {INSTANCE}");
    }
    Ok(found)
}

/// .nodeset lines for a pad instance named `instance`.
pub fn lines(nodes: &[(String, f64)], instance: &str) -> String {
    nodes.iter().map(|(node, volts)| format!(".nodeset v({instance}.{node})={volts:.9e}\n")).collect()
}


/// The operating-point deck of one column: the pad held at 0 V with its driver off, low and
/// high, `dut` being its instance line on nodes pad, data and enable, named INSTANCE.
pub fn deck(pad: &Pad, corner: &Corner, preamble: &str, dut: &str) -> Result<String> {
    if !dut.starts_with(&format!("{INSTANCE} ")) {
        bail!("the operating-point deck needs the pad instance named {INSTANCE}");
    }
    let model = &pad.models[0];
    let (enable_on, enable_off) = super::enable_levels(model, corner);
    super::render(
        DECK,
        context! {
            cell => pad.cell, column => corner.column,
            preamble => preamble, limits => super::LIMITS,
            supplies => super::supplies(pad, model, corner),
            r_short => super::R_SHORT, enable_on => enable_on, enable_off => enable_off, core => corner.core_supply, dut => dut,
        },
    )
}

/// Runs the operating-point job of each column that starts from nodesets, `dut` giving the
/// pad's instance line (named INSTANCE) and `preamble` a column's models, netlist and temperature,
/// and returns each such column's node voltages in the three driver states.
#[allow(clippy::too_many_arguments)]
pub fn operating_points(
    pad: &Pad,
    columns: &[String],
    preamble: &dyn Fn(&Corner) -> Result<String>,
    dut: &str,
    folder_of: &dyn Fn(&str) -> std::path::PathBuf,
    environment: &[(String, String)],
    cache: Option<std::path::PathBuf>,
    workers: usize,
    stage: &str,
) -> Result<Points> {
    let mut jobs = Vec::new();
    for column in columns {
        let corner = pad.corner(column)?;
        if !corner.nodeset {
            continue;
        }
        jobs.push(Job {
            label: format!("{} {column} operating point", pad.name),
            folder: folder_of(column),
            deck: deck(pad, corner, &preamble(corner)?, dut)?,
            environment: environment.to_vec(),
            files: vec![],
            cache: cache.clone(),
        });
    }
    if jobs.is_empty() {
        return Ok(Default::default());
    }
    let folders: Vec<std::path::PathBuf> = jobs.iter().map(|job| job.folder.clone()).collect();
    super::runner::run_all(jobs, workers, stage)?;
    let mut found = std::collections::BTreeMap::new();
    for (column, folder) in columns.iter().filter(|column| pad.corner(column).is_ok_and(|corner| corner.nodeset)).zip(folders) {
        found.insert(column.clone(), [read(&folder.join("op_off.raw"))?, read(&folder.join("op_low.raw"))?, read(&folder.join("op_high.raw"))?]);
    }
    Ok(found)
}

/// The driver state that a deck starts from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum State {
    Off,
    Low,
    High,
}

/// Node voltages of the three driver states, by column.
pub type Points = std::collections::BTreeMap<String, [Vec<(String, f64)>; 3]>;

/// The nodeset lines of a column's state for an instance, or none where the column has none.
pub fn for_state(points: &Points, column: &str, state: State, instance: &str) -> String {
    let index = match state {
        State::Off => 0,
        State::Low => 1,
        State::High => 2,
    };
    points.get(column).map(|all| lines(&all[index], instance)).unwrap_or_default()
}
