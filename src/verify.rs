// Verify stage: playback against the transistor pad

use crate::extract::tables::Sweep;
use crate::figures::{iv_error_pct, relative_error_pct, worst};
use crate::ibis::{self, IbisFile};
use crate::pad::{Corner, Pad, COLUMNS};
use crate::simulate::{self, FREQUENCY, SWEEP_STEP};
use crate::spice::{self, output, runner::Job, Source};
use anyhow::{anyhow, bail, Context, Result};
use minijinja::context;
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const PAD_DECK: &str = include_str!("../decks/quick_pad.sp");
pub const PLAY_DECK: &str = include_str!("../decks/quick_play.sp");
/// AC biases from 0 V to VDD for the capacitance over the swing.
pub const AC_POINTS: usize = 11;
/// A figure printed where the playback gave nothing to compare: it fails every limit.
pub const MISS: f64 = 1e6;

/// The quick bench's voltages lie halfway between the sweep points of the tables.
pub fn quick_range(pad: &Pad) -> (f64, f64) {
    let (start, stop) = simulate::sweep_range(pad);
    (start + SWEEP_STEP / 2.0, stop - SWEEP_STEP / 2.0)
}

fn biases(corner: &Corner) -> Vec<minijinja::Value> {
    (0..AC_POINTS).map(|index| context! { index => index, volts => corner.pad_supply * index as f64 / (AC_POINTS - 1) as f64 }).collect()
}

pub fn pad_deck(pad: &Pad, corner: &Corner, source: &Source) -> Result<String> {
    let model = &pad.models[0];
    let (enable_on, enable_off) = spice::enable_levels(model, corner);
    let (start, stop) = quick_range(pad);
    spice::render(
        PAD_DECK,
        context! {
            cell => pad.cell, column => corner.column,
            preamble => spice::preamble(pad, corner, source)?, limits => spice::LIMITS,
            supplies => spice::supplies(pad, model, corner),
            enable_on => enable_on, enable_off => enable_off, core => corner.core_supply,
            dut => spice::instance(pad, "dut", "pad", "data", "enable"),
            sweep_start => start, sweep_stop => stop, sweep_step => SWEEP_STEP,
            biases => biases(corner), frequency => FREQUENCY,
        },
    )
}

pub fn play_deck(pad: &Pad, corner: &Corner, playback: &Path, subckt: &str) -> Result<String> {
    let (start, stop) = quick_range(pad);
    spice::render(
        PLAY_DECK,
        context! {
            subckt => subckt, playback => playback.display().to_string(), pad_supply => corner.pad_supply,
            sweep_start => start, sweep_stop => stop, sweep_step => SWEEP_STEP,
            biases => biases(corner), frequency => FREQUENCY,
        },
    )
}

/// What one quick-bench run gave.
pub struct QuickRun {
    pub off: Sweep,
    pub low: Sweep,
    pub high: Sweep,
    pub cpad: Vec<f64>,
}

pub fn read_quick(folder: &Path, start: f64, stop: f64) -> Result<QuickRun> {
    let log = std::fs::read_to_string(folder.join("ngspice.log")).with_context(|| format!("no ngspice.log in {}", folder.display()))?;
    let sweep = |name: &str| -> Result<Sweep> {
        let path = folder.join(name);
        let data = output::read_data(&path, 2)?;
        let volts = data.column(0);
        output::check_sweep(&volts, start, stop, SWEEP_STEP, &path.display().to_string())?;
        Ok(Sweep { volts, amps: data.column(1) })
    };
    let names: Vec<String> = (0..AC_POINTS).map(|index| format!("cpad_{index}")).collect();
    let wanted: Vec<&str> = names.iter().map(String::as_str).collect();
    let found = output::measures(&log, &wanted, &folder.join("ngspice.log").display().to_string())?;
    Ok(QuickRun { off: sweep("off.txt")?, low: sweep("low.txt")?, high: sweep("high.txt")?, cpad: names.iter().map(|name| found[name]).collect() })
}

#[derive(Debug, Clone)]
pub struct Figure {
    pub name: &'static str,
    pub value: f64,
    pub at: String,
}

/// Mean over equally spaced biases, by the trapezoid rule.
pub fn swing_mean(values: &[f64]) -> f64 {
    let n = values.len();
    if n == 1 {
        return values[0];
    }
    let inner: f64 = values[1..n - 1].iter().sum();
    (inner + (values[0] + values[n - 1]) / 2.0) / (n - 1) as f64
}

fn worst_over(name: &'static str, volts: &[f64], errors: &[f64], what: &str) -> Figure {
    match worst(errors) {
        Some((index, value)) => Figure { name, value, at: format!("{what} at {:.3} V", volts[index]) },
        None => Figure { name, value: MISS, at: format!("{what}: no voltage to compare") },
    }
}

/// iv_err_pct, clamp_err_pct and ccomp_err_pct of one column.
pub fn quick_figures(corner: &Corner, most: f64, transistor: &QuickRun, playback: &QuickRun) -> Vec<Figure> {
    let supply = corner.pad_supply;
    let volts = &transistor.off.volts;
    let inside = |v: f64, low: f64, high: f64| v >= low - 1e-9 && v <= high + 1e-9;

    // pulldown over the ground-referenced axis, pullup over VDD - Vpad
    let mut iv_volts = Vec::new();
    let mut iv_errors = Vec::new();
    for (index, &v) in volts.iter().enumerate() {
        if inside(v, -most, 2.0 * most) {
            let reference = transistor.low.amps[index] - transistor.off.amps[index];
            let value = playback.low.amps[index] - playback.off.amps[index];
            iv_volts.push(v);
            iv_errors.push(iv_error_pct(reference, value));
        }
        if inside(supply - v, -most, 2.0 * most) {
            let reference = transistor.high.amps[index] - transistor.off.amps[index];
            let value = playback.high.amps[index] - playback.off.amps[index];
            iv_volts.push(v);
            iv_errors.push(iv_error_pct(reference, value));
        }
    }

    // driver off where both clamp tables are defined
    let mut clamp_volts = Vec::new();
    let mut clamp_errors = Vec::new();
    for (index, &v) in volts.iter().enumerate() {
        if inside(v, -most, 2.0 * most) && inside(supply - v, -most, 2.0 * most) {
            clamp_volts.push(v);
            clamp_errors.push(iv_error_pct(transistor.off.amps[index], playback.off.amps[index]));
        }
    }

    let reference = swing_mean(&transistor.cpad);
    let value = swing_mean(&playback.cpad);
    vec![
        worst_over("iv_err_pct", &iv_volts, &iv_errors, "pullup or pulldown"),
        worst_over("clamp_err_pct", &clamp_volts, &clamp_errors, "driver off"),
        Figure {
            name: "ccomp_err_pct",
            value: relative_error_pct(reference, value),
            at: format!("transistor {:.4} pF, playback {:.4} pF over the swing", reference * 1e12, value * 1e12),
        },
    ]
}

pub struct SignoffRun {
    pub column: String,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub folder: PathBuf,
}

fn variable(name: &str) -> Result<String> {
    std::env::var(name).map_err(|_| anyhow!("--signoff needs {name}, which signoff sets"))
}

/// Reads signoff's corner and files, and holds its corner to the pad's column.
pub fn signoff_run(pad: &Pad) -> Result<SignoffRun> {
    let column = variable("SIGNOFF_CORNER")?;
    let corner = pad.corner(&column)?;
    let temp: f64 = variable("SIGNOFF_TEMP")?.parse().context("SIGNOFF_TEMP")?;
    let vdd: f64 = variable("SIGNOFF_VDD")?.parse().context("SIGNOFF_VDD")?;
    if (temp - corner.temp).abs() > 1e-6 || (vdd - corner.core_supply).abs() > 1e-6 {
        bail!("signoff corner {column} is {temp} C and vdd {vdd} V, where the pad's column is {} C and {} V", corner.temp, corner.core_supply);
    }
    if let Ok(process) = std::env::var("SIGNOFF_PROCESS") {
        if process != corner.process {
            bail!("signoff corner {column} has process {process}, the pad's column {}", corner.process);
        }
    }
    Ok(SignoffRun {
        column,
        header: PathBuf::from(variable("SIGNOFF_HEADER")?),
        netlist: PathBuf::from(variable("SIGNOFF_NETLIST")?),
        folder: PathBuf::from(variable("SIGNOFF_DIR")?).join("quick"),
    })
}

/// The .ibs read for playback; a file that can't be read or breaks a rule is reported, and
/// the figures then show it.
fn read_model(path: &Path) -> Result<IbisFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let file = ibis::reader::parse(&text).with_context(|| format!("{}", path.display()))?;
    if let Err(error) = ibis::rules::check(&file) {
        eprintln!("verify: {} breaks a rule: {error}", path.display());
    }
    Ok(file)
}

pub struct Outcome {
    pub column: String,
    pub figures: Vec<Figure>,
}

/// Runs the quick bench on the given columns. Only a transistor-side failure is an error.
pub fn quick(pad: &Pad, ibs: &Path, folder_of: &dyn Fn(&str) -> PathBuf, columns: &[String], source_of: &dyn Fn(&str) -> Source, environment: Vec<(String, String)>, workers: usize) -> Result<Vec<Outcome>> {
    let (_, most) = pad.supply_span();
    let (start, stop) = quick_range(pad);
    let model = read_model(ibs);

    let mut transistor_jobs = Vec::new();
    for column in columns {
        let corner = pad.corner(column)?;
        transistor_jobs.push(Job {
            label: format!("{} {column} transistor", pad.name),
            folder: folder_of(column).join("pad"),
            deck: pad_deck(pad, corner, &source_of(column))?,
            environment: environment.clone(),
        });
    }

    let mut play_jobs = Vec::new();
    let mut play_problems: Vec<Option<String>> = Vec::new();
    for column in columns {
        let corner = pad.corner(column)?;
        let index = COLUMNS.iter().position(|name| name == column).unwrap();
        let folder = folder_of(column).join("play");
        match &model {
            Ok(file) => {
                let entry = &file.models[0];
                let name = crate::playback::subckt_name(entry, index);
                std::fs::create_dir_all(folder_of(column))?;
                let playback = folder_of(column).join(format!("{name}.sp"));
                std::fs::write(&playback, crate::playback::subckt(file, entry, index))?;
                let playback = playback.canonicalize()?;
                play_jobs.push(Job { label: format!("{} {column} playback", pad.name), folder, deck: play_deck(pad, corner, &playback, &name)?, environment: vec![] });
                play_problems.push(None);
            }
            Err(error) => play_problems.push(Some(format!("{error:#}"))),
        }
    }

    let mut jobs = transistor_jobs;
    let transistor_count = jobs.len();
    jobs.extend(play_jobs);
    let results = spice::runner::run_each(jobs, workers, "verify");
    for result in &results[..transistor_count] {
        if let Err(error) = result {
            bail!("transistor side failed: {error:#}");
        }
    }
    let mut play_results = results[transistor_count..].iter();

    let mut outcomes = Vec::new();
    for (column, problem) in columns.iter().zip(play_problems) {
        let corner = pad.corner(column)?;
        let transistor = read_quick(&folder_of(column).join("pad"), start, stop)?;
        let problem = match problem {
            Some(problem) => Some(problem),
            None => match play_results.next().unwrap() {
                Err(error) => Some(format!("{error:#}")),
                Ok(()) => None,
            },
        };
        let playback = match problem {
            None => read_quick(&folder_of(column).join("play"), start, stop).map_err(|error| format!("{error:#}")),
            Some(problem) => Err(problem),
        };
        let figures = match playback {
            Ok(playback) => quick_figures(corner, most, &transistor, &playback),
            Err(problem) => {
                eprintln!("verify: column {column}: the playback gave nothing to compare ({problem}); every figure is a miss");
                ["iv_err_pct", "clamp_err_pct", "ccomp_err_pct"].iter().map(|name| Figure { name, value: MISS, at: "no playback".into() }).collect()
            }
        };
        outcomes.push(Outcome { column: column.clone(), figures });
    }
    Ok(outcomes)
}

pub fn report(pad: &Pad, outcomes: &[Outcome], command: &str) -> String {
    let mut text = format!("# {} quick bench\n\nMade by `{command}`.\n\n| Column | Figure | Value | Worst at |\n| --- | --- | --- | --- |\n", pad.cell);
    for outcome in outcomes {
        for figure in &outcome.figures {
            let _ = writeln!(text, "| {} | {} | {:.3} | {} |", outcome.column, figure.name, figure.value, figure.at);
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(off: f64, low: f64, high: f64, c: f64) -> QuickRun {
        let volts: Vec<f64> = (0..=20).map(|i| -1.0 + i as f64 * 0.2).collect();
        let sweep = |scale: f64| Sweep { volts: volts.clone(), amps: volts.iter().map(|v| scale * v).collect() };
        QuickRun { off: sweep(off), low: sweep(low), high: sweep(high), cpad: vec![c; 3] }
    }

    fn corner() -> Corner {
        Corner { column: "typ".into(), process: "tt".into(), res: "typ".into(), pad_supply: 1.0, core_supply: 1.0, temp: 25.0 }
    }

    #[test]
    fn figures_of_equal_runs_are_zero() {
        println!("equal transistor and playback runs give zero figures");
        let figures = quick_figures(&corner(), 1.0, &run(1e-3, 3e-3, -2e-3, 1e-12), &run(1e-3, 3e-3, -2e-3, 1e-12));
        assert!(figures.iter().all(|figure| figure.value < 1e-9), "{figures:?}");
    }

    #[test]
    fn factor_of_two_is_caught() {
        println!("a pulldown, clamp or C_comp off by a factor of 2 fails its figure");
        let reference = run(1e-3, 3e-3, -2e-3, 1e-12);
        let figures = quick_figures(&corner(), 1.0, &reference, &run(1e-3, 5e-3, -2e-3, 1e-12));
        assert!(figures[0].value > 90.0 && figures[1].value < 1e-9);
        let figures = quick_figures(&corner(), 1.0, &reference, &run(2e-3, 4e-3, -1e-3, 1e-12));
        assert!(figures[1].value > 90.0);
        let figures = quick_figures(&corner(), 1.0, &reference, &run(1e-3, 3e-3, -2e-3, 2e-12));
        assert!((figures[2].value - 100.0).abs() < 1e-9);
    }

    #[test]
    fn swing_mean_is_trapezoid() {
        println!("mean over the swing by the trapezoid rule");
        assert!((swing_mean(&[1.0, 2.0, 3.0]) - 2.0).abs() < 1e-12);
        assert!((swing_mean(&[3.0, 1.0, 1.0, 3.0]) - 5.0 / 3.0).abs() < 1e-12);
    }
}
