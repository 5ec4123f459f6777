// ngspice output reader

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Log lines that make a run worthless.
pub fn log_errors(text: &str) -> Vec<String> {
    const MARKS: [&str; 12] = [
        "error",
        "fatal",
        "timestep too small",
        "simulation(s) aborted",
        "no such vector",
        "no such command",
        "unable to open",
        "failed",
        "singular matrix",
        "could not find",
        "is not a valid",
        "undefined parameter",
    ];
    // ngspice falls back from gmin stepping to source stepping and then to a transient
    // operating point on its own; only the last one's failure, which prints an error line,
    // stops a run.
    const FALLBACKS: [&str; 4] = [
        "warning: spice3 gmin stepping failed",
        "warning: dynamic gmin stepping failed",
        "warning: true gmin stepping failed",
        "warning: source stepping failed",
    ];
    text.lines()
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            MARKS.iter().any(|mark| lower.contains(mark)) && !FALLBACKS.iter().any(|fallback| lower.trim_start().starts_with(fallback))
        })
        .map(|line| line.trim().chars().take(200).collect())
        .collect()
}

/// The first few distinct error lines of a log, and how many more there are.
pub fn summary(errors: &[String]) -> String {
    const SHOWN: usize = 4;
    let mut distinct: Vec<&String> = Vec::new();
    for line in errors {
        if !distinct.contains(&line) {
            distinct.push(line);
        }
    }
    let mut text = distinct.iter().take(SHOWN).map(|line| line.as_str()).collect::<Vec<_>>().join(" | ");
    if errors.len() > SHOWN.min(distinct.len()) {
        text.push_str(&format!(" | and {} more error lines", errors.len() - SHOWN.min(distinct.len())));
    }
    text
}

/// A wrdata table with one scale column and named vectors, every line parsed.
pub struct Data {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Data {
    pub fn column(&self, index: usize) -> Vec<f64> {
        self.rows.iter().map(|row| row[index]).collect()
    }
}

pub fn parse_data(text: &str, shown: &str, columns: usize) -> Result<Data> {
    let mut lines = text.lines().enumerate();
    let (_, header) = lines.next().ok_or_else(|| anyhow!("{shown} is empty"))?;
    let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
    if names.len() != columns {
        bail!("{shown} line 1: expected {columns} named columns, found {}", names.len());
    }
    let mut rows = Vec::new();
    for (index, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>())
            .collect::<Result<_, _>>()
            .map_err(|_| anyhow!("{shown} line {}: cannot read {:?}", index + 1, line.trim()))?;
        if values.len() != columns {
            bail!("{shown} line {}: expected {columns} values, found {}", index + 1, values.len());
        }
        if values.iter().any(|value| !value.is_finite()) {
            bail!("{shown} line {}: a value is not finite", index + 1);
        }
        rows.push(values);
    }
    Ok(Data { names, rows })
}

pub fn read_data(path: &Path, columns: usize) -> Result<Data> {
    let text = std::fs::read_to_string(path).with_context(|| format!("missing table {}", path.display()))?;
    parse_data(&text, &path.display().to_string(), columns)
}

/// A sweep's scale must run from `start` to `stop` with no step over `step`.
pub fn check_sweep(scale: &[f64], start: f64, stop: f64, step: f64, shown: &str) -> Result<()> {
    let expected = ((stop - start) / step).round() as usize + 1;
    if scale.len() < 2 {
        bail!("{shown}: {} points where the sweep needs {expected}", scale.len());
    }
    let slack = 1e-6;
    for pair in scale.windows(2) {
        if pair[1] <= pair[0] {
            bail!("{shown}: sweep does not increase at {}", pair[1]);
        }
        if pair[1] - pair[0] > step + slack {
            bail!("{shown}: gap from {} to {} in the sweep", pair[0], pair[1]);
        }
    }
    if scale.len() < expected {
        bail!("{shown}: {} points where the sweep needs {expected}", scale.len());
    }
    if (scale[0] - start).abs() > slack || (scale[scale.len() - 1] - stop).abs() > slack {
        bail!("{shown}: sweep runs {} to {}, not {start} to {stop}", scale[0], scale[scale.len() - 1]);
    }
    Ok(())
}

/// A sweep run as two halves from near 0 V outwards, because an operating point far outside
/// the rails can fail where the same point is reached step by step: `STEM_down.txt` descends
/// to the start and `STEM_up.txt` rises to the stop. Returns the voltages and currents in
/// increasing order, checked as one sweep.
pub fn read_split_sweep(folder: &Path, stem: &str, start: f64, stop: f64, step: f64) -> Result<(Vec<f64>, Vec<f64>)> {
    let (down_path, up_path) = (folder.join(format!("{stem}_down.txt")), folder.join(format!("{stem}_up.txt")));
    let down = read_data(&down_path, 2)?;
    let up = read_data(&up_path, 2)?;
    let mut volts: Vec<f64> = down.column(0).into_iter().rev().collect();
    let mut amps: Vec<f64> = down.column(1).into_iter().rev().collect();
    volts.extend(up.column(0));
    amps.extend(up.column(1));
    check_sweep(&volts, start, stop, step, &format!("{} and {}", down_path.display(), up_path.display()))?;
    Ok((volts, amps))
}

/// The grid point nearest 0 V where a split sweep turns, and the first point of its upper half.
pub fn split_points(start: f64, step: f64) -> (f64, f64) {
    let turn = start + (-start / step).round() * step;
    let round = |v: f64| (v * 1e6).round() / 1e6;
    (round(turn), round(turn + step))
}

/// `name = value` lines of a log, for the names asked; a missing or garbled one is an error.
pub fn measures(text: &str, names: &[&str], shown: &str) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim();
        if !names.contains(&name) {
            continue;
        }
        let value: f64 = right.trim().parse().map_err(|_| anyhow!("{shown}: cannot read {name} from {:?}", line.trim()))?;
        if !value.is_finite() {
            bail!("{shown}: {name} is not finite");
        }
        found.insert(name.to_string(), value);
    }
    for name in names {
        if !found.contains_key(*name) {
            bail!("{shown}: no value for {name}");
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn operating_point_fallbacks() {
        println!("log: spice3 and dynamic gmin stepping and source stepping fallbacks pass, their final failure does not");
        let recovered = "Note: Starting spice3 gmin stepping\nWarning: spice3 gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n";
        assert!(log_errors(recovered).is_empty());
        let failed = format!("{recovered}Error: Transient op failed, timestep too small\nError: The operating point could not be simulated successfully.\n");
        assert_eq!(log_errors(&failed).len(), 2);
        let dynamic = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n";
        assert!(log_errors(dynamic).is_empty());
        assert_eq!(log_errors(&format!("{dynamic}Error: Transient op failed, timestep too small\n")).len(), 1);
        assert_eq!(log_errors("Warning: Dynamic gmin stepping failed, and more\nWarning: gmin stepping failed\n").len(), 1);
        assert_eq!(log_errors("doAnalyses: TRAN:  Timestep too small; time = 2e-9\ntran simulation(s) aborted\n").len(), 2);
    }

    #[test]
    fn error_summary_is_short() {
        println!("log: a run with many error lines names its first distinct ones and counts the rest");
        let errors: Vec<String> = (0..50).map(|index| format!("Warning: singular matrix: check node n{}", index % 2)).collect();
        let text = summary(&errors);
        println!("  {text}");
        assert_eq!(text, "Warning: singular matrix: check node n0 | Warning: singular matrix: check node n1 | and 48 more error lines");
        let few: Vec<String> = vec!["error: a".into(), "error: b".into()];
        assert_eq!(summary(&few), "error: a | error: b");
    }
}
