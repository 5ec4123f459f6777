// Verify stage: playback against the transistor pad

use crate::extract::tables::Sweep;
use crate::figures::{iv_error_pct, relative_error_pct, worst};
use crate::ibis::{self, IbisFile};
use crate::ibis::Model;
use crate::pad::{Corner, Load, Pad, COLUMNS};
use crate::playback;
use crate::timing::{compare_edge, Edge, EdgeFigures, Trace};
use crate::simulate::{self, FREQUENCY, SWEEP_STEP};
use crate::spice::{self, output, runner::Job, Source};
use anyhow::{anyhow, bail, Context, Result};
use minijinja::context;
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const PAD_DECK: &str = include_str!("../decks/quick_pad.sp");
pub const PLAY_DECK: &str = include_str!("../decks/quick_play.sp");
pub const TRAN_PAD_DECK: &str = include_str!("../decks/tran_pad.sp");
pub const TRAN_PLAY_DECK: &str = include_str!("../decks/tran_play.sp");
/// Resistance of an open switch in the benches: 7 V across it passes 7 pA.
pub const R_OPEN: f64 = 1e12;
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

/// What the transistor and playback quick decks share: the load behind its switch, the split
/// sweeps and the AC biases.
fn quick_context(pad: &Pad, load: &Load, corner: &Corner) -> minijinja::Value {
    let (start, stop) = quick_range(pad);
    let (turn, next) = output::split_points(start, SWEEP_STEP);
    context! {
        load => load_lines(load, "load_in", "verify", corner.pad_supply),
        r_short => simulate::R_SHORT, r_open => R_OPEN,
        sweep_start => start, sweep_stop => stop, sweep_step => SWEEP_STEP, sweep_turn => turn, sweep_next => next,
        biases => biases(corner), frequency => FREQUENCY,
    }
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
    let sweep = |stem: &str| -> Result<Sweep> {
        let (volts, amps) = output::read_split_sweep(folder, stem, start, stop, SWEEP_STEP)?;
        Ok(Sweep { volts, amps })
    };
    let names: Vec<String> = (0..AC_POINTS).map(|index| format!("cpad_{index}")).collect();
    let wanted: Vec<&str> = names.iter().map(String::as_str).collect();
    let found = output::measures(&log, &wanted, &folder.join("ngspice.log").display().to_string())?;
    Ok(QuickRun { off: sweep("off")?, low: sweep("low")?, high: sweep("high")?, cpad: names.iter().map(|name| found[name]).collect() })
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
        folder: PathBuf::from(variable("SIGNOFF_DIR")?),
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

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Bench {
    Quick,
    Tran,
}

impl Bench {
    pub fn parse(name: &str) -> Result<Bench> {
        match name {
            "quick" => Ok(Bench::Quick),
            "tran" => Ok(Bench::Tran),
            other => bail!("bench {other} is not built; the benches are quick and tran"),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Bench::Quick => "quick",
            Bench::Tran => "tran",
        }
    }
}

/// Stimulus and step of one column's transient: a rising and a falling data edge.
#[derive(Debug, Clone)]
pub struct Schedule {
    pub step: f64,
    pub stop: f64,
    pub first_edge: f64,
    pub half: f64,
    pub edges: Vec<Edge>,
    /// False where the model has no waveforms: the quick bench then runs no transient.
    pub edges_wanted: bool,
}

/// Settling time of the pad on a load, from the drive current: charge of the load over the current,
/// two line delays and 3 ns for the driver itself.
fn settle(load: &Load, supply: f64, drive: f64) -> f64 {
    let line_c = load.line.map_or(0.0, |(z0, delay)| delay / z0);
    let c = load.c + line_c;
    let delays = load.line.map_or(0.0, |(_, delay)| 2.0 * delay);
    c * supply / drive + delays + 3e-9
}

/// The step is a fiftieth of the column's fastest 20 % to 80 % time in the model's [Ramp].
pub fn schedule(model: Option<&Model>, column: usize, supply: f64, loads: &[&Load]) -> Schedule {
    let fastest = model.map_or(100e-12, |model| model.ramp_rise[column].dt.min(model.ramp_fall[column].dt));
    let drive = model.map_or(1e-3, |model| model.pulldown.at(column, supply).abs().max(1e-4));
    let slowest = loads.iter().map(|load| settle(load, supply, drive)).fold(0.0, f64::max);
    let half = (1.5 * slowest).max(10e-9);
    let (first_edge, edge) = (simulate::EDGE_AT, simulate::EDGE);
    let stop = first_edge + 2.0 * half;
    Schedule {
        step: fastest / 50.0,
        stop,
        first_edge,
        half,
        edges_wanted: model.is_none_or(|model| !model.waveforms.is_empty()),
        edges: vec![
            Edge { input_at: first_edge + edge / 2.0, window_end: first_edge + half, rising: true },
            Edge { input_at: first_edge + half + edge / 2.0, window_end: stop, rising: false },
        ],
    }
}

/// SPICE lines of a load hanging from `node`, its elements named after `tag`.
pub fn load_lines(load: &Load, node: &str, tag: &str, supply: f64) -> String {
    let mut lines = Vec::new();
    let mut at = node.to_string();
    if load.r_series > 0.0 {
        lines.push(format!("rseries_{tag} {at} {tag}_series {}", load.r_series));
        at = format!("{tag}_series");
    }
    if let Some((z0, delay)) = load.line {
        lines.push(format!("tline_{tag} {at} 0 {tag}_far 0 z0={z0} td={delay}"));
        at = format!("{tag}_far");
    }
    if load.c > 0.0 {
        lines.push(format!("cload_{tag} {at} 0 {}", load.c));
    }
    if let Some(r) = load.r {
        lines.push(format!("rload_{tag} {at} {tag}_end {r}"));
        lines.push(format!("vload_{tag} {tag}_end 0 dc {}", load.v_share * supply));
    }
    lines.join("\n")
}

fn column_index(column: &str) -> usize {
    COLUMNS.iter().position(|name| *name == column).unwrap()
}

fn quick_load(pad: &Pad) -> Result<&Load> {
    pad.verify_loads.iter().find(|load| load.quick).ok_or_else(|| anyhow!("{} has no verify_load with quick = true", pad.file.display()))
}

fn bench_loads(pad: &Pad, bench: Bench) -> Result<Vec<&Load>> {
    match bench {
        Bench::Quick => Ok(vec![quick_load(pad)?]),
        Bench::Tran => {
            if pad.verify_loads.is_empty() {
                bail!("{} has no verify_load", pad.file.display());
            }
            Ok(pad.verify_loads.iter().collect())
        }
    }
}

pub fn pad_deck(pad: &Pad, bench: Bench, corner: &Corner, source: &Source, plan: &Schedule) -> Result<String> {
    let model = &pad.models[0];
    let (enable_on, enable_off) = spice::enable_levels(model, corner);
    let loads = bench_loads(pad, bench)?;
    let common = context! {
        cell => pad.cell, column => corner.column,
        preamble => spice::preamble(pad, corner, source)?, limits => spice::LIMITS,
        supplies => spice::supplies(pad, model, corner),
        enable_on => enable_on, enable_off => enable_off, core => corner.core_supply,
        transient_setup => pad.transient_setup.clone(),
        first_edge => plan.first_edge, edge => simulate::EDGE, width => plan.half - simulate::EDGE, period => 2.0 * plan.half,
        step => plan.step, stop => plan.stop, edges => plan.edges_wanted,
    };
    match bench {
        Bench::Quick => spice::render(
            PAD_DECK,
            context! {
                ..common,
                ..context! { dut => spice::instance(pad, "dut", "pad", "data", "enable") },
                ..quick_context(pad, loads[0], corner)
            },
        ),
        Bench::Tran => {
            let rows: Vec<_> = loads
                .iter()
                .map(|load| {
                    let node = format!("pad_{}", load.name);
                    context! {
                        node => node.clone(),
                        dut => spice::instance(pad, &format!("dut_{}", load.name), &node, "data", "enable"),
                        lines => load_lines(load, &node, &load.name, corner.pad_supply),
                    }
                })
                .collect();
            spice::render(TRAN_PAD_DECK, context! { ..common, ..context! { loads => rows } })
        }
    }
}

pub fn play_deck(pad: &Pad, bench: Bench, corner: &Corner, playback: &Path, subckt: &str, ku: &str, kd: &str, plan: &Schedule) -> Result<String> {
    let loads = bench_loads(pad, bench)?;
    let common = context! {
        subckt => subckt, playback => playback.display().to_string(), pad_supply => corner.pad_supply,
        ku => ku, kd => kd, step => plan.step, stop => plan.stop, edges => plan.edges_wanted,
    };
    match bench {
        Bench::Quick => spice::render(
            PLAY_DECK,
            context! {
                ..common,
                ..quick_context(pad, loads[0], corner)
            },
        ),
        Bench::Tran => {
            let rows: Vec<_> = loads
                .iter()
                .map(|load| {
                    let node = format!("pad_{}", load.name);
                    context! { name => load.name.clone(), node => node.clone(), lines => load_lines(load, &node, &load.name, corner.pad_supply) }
                })
                .collect();
            spice::render(TRAN_PLAY_DECK, context! { ..common, ..context! { loads => rows } })
        }
    }
}

/// Transient traces of a run folder: one column after the time for each load.
pub fn read_traces(path: &Path, count: usize, stop: f64) -> Result<Vec<Trace>> {
    let data = output::read_data(path, count + 1)?;
    let times = data.column(0);
    if times.len() < 10 || (times[times.len() - 1] - stop).abs() > 1e-12 || times.windows(2).any(|pair| pair[1] < pair[0]) {
        bail!("{}: the transient does not run from 0 to {stop} s", path.display());
    }
    Ok((1..=count).map(|column| Trace { times: times.clone(), volts: data.column(column) }).collect())
}

/// Level, delay and edge figures of one load's traces.
#[derive(Debug, Clone)]
pub struct LoadFigures {
    pub load: String,
    pub level_pct: f64,
    pub edges: Vec<Option<EdgeFigures>>,
    pub duty_transistor: f64,
    pub duty_playback: f64,
}

pub fn load_figures(load: &str, transistor: &Trace, playback: &Trace, plan: &Schedule) -> LoadFigures {
    let settle_before = 0.1e-9;
    let rise = &plan.edges[0];
    let fall = &plan.edges[1];
    let low = transistor.at(rise.input_at - settle_before);
    let high = transistor.at(rise.window_end);
    let swing = (high - low).abs().max(1e-6);
    let points = [rise.input_at - settle_before, rise.window_end, fall.window_end];
    let level_pct = points.iter().map(|&t| 100.0 * (playback.at(t) - transistor.at(t)).abs() / swing).fold(0.0, f64::max);
    let edges: Vec<Option<EdgeFigures>> = plan.edges.iter().map(|edge| compare_edge(transistor, playback, edge, settle_before)).collect();
    let width = |figures: &[Option<EdgeFigures>], pick: fn(&EdgeFigures) -> f64| match (&figures[0], &figures[1]) {
        (Some(up), Some(down)) => (plan.half + pick(down) - pick(up)) / (2.0 * plan.half),
        _ => f64::NAN,
    };
    LoadFigures {
        load: load.to_string(),
        level_pct,
        duty_transistor: width(&edges, |f| f.transistor_delay),
        duty_playback: width(&edges, |f| f.playback_delay),
        edges,
    }
}

pub struct Outcome {
    pub column: String,
    pub figures: Vec<Figure>,
    pub loads: Vec<LoadFigures>,
}

fn edge_worst(name: &'static str, loads: &[LoadFigures], pick: fn(&EdgeFigures) -> f64, what: &str) -> Result<Figure> {
    let mut found = Figure { name, value: 0.0, at: String::new() };
    for figures in loads {
        for (index, edge) in figures.edges.iter().enumerate() {
            let edge = edge.as_ref().ok_or_else(|| anyhow!("the transistor pad does not switch on load {}", figures.load))?;
            let value = pick(edge);
            if value > found.value || found.at.is_empty() || value.is_nan() {
                let direction = if index == 0 { "rising" } else { "falling" };
                found = Figure { name, value, at: format!("{what}, load {}, {direction}{}", figures.load, if edge.missed { ", playback missed" } else { "" }) };
            }
        }
    }
    Ok(found)
}

/// Runs a bench on the given columns. Only a transistor-side failure is an error.
#[allow(clippy::too_many_arguments)]
pub fn run(
    bench: Bench,
    pad: &Pad,
    ibs: &Path,
    folder_of: &dyn Fn(&str) -> PathBuf,
    columns: &[String],
    source_of: &dyn Fn(&str) -> Source,
    environment: Vec<(String, String)>,
    workers: usize,
) -> Result<Vec<Outcome>> {
    let (_, most) = pad.supply_span();
    let (start, stop) = quick_range(pad);
    let model = read_model(ibs);
    let loads = bench_loads(pad, bench)?;
    let entry = model.as_ref().ok().map(|file| &file.models[0]);
    if bench == Bench::Tran && entry.is_some_and(|model| model.waveforms.is_empty()) {
        bail!("{} has no waveforms for the tran bench; verify the candidate model with --ibs", ibs.display());
    }

    let mut plans = Vec::new();
    let mut jobs = Vec::new();
    for column in columns {
        let corner = pad.corner(column)?;
        let plan = schedule(entry, column_index(column), corner.pad_supply, &loads);
        jobs.push(Job {
            label: format!("{} {column} {} transistor", pad.name, bench.name()),
            folder: folder_of(column).join("pad"),
            deck: pad_deck(pad, bench, corner, &source_of(column), &plan)?,
            environment: environment.clone(),
            files: vec![],
        });
        plans.push(plan);
    }

    let mut problems: Vec<Option<String>> = Vec::new();
    for (column, plan) in columns.iter().zip(&plans) {
        let corner = pad.corner(column)?;
        let index = column_index(column);
        let prepared = model.as_ref().map_err(|error| format!("{error:#}")).and_then(|file| {
            let entry = &file.models[0];
            if !plan.edges_wanted {
                return Ok((file, entry, String::new(), String::new()));
            }
            let rise = playback::switching(entry, index, true).map_err(|error| format!("{error:#}"))?;
            let fall = playback::switching(entry, index, false).map_err(|error| format!("{error:#}"))?;
            let pattern: Vec<(f64, bool)> = vec![(plan.first_edge, true), (plan.first_edge + plan.half, false)];
            let ku = playback::pattern_pwl(&rise, &fall, true, &pattern, plan.stop);
            let kd = playback::pattern_pwl(&rise, &fall, false, &pattern, plan.stop);
            Ok((file, entry, ku, kd))
        });
        match prepared {
            Ok((file, entry, ku, kd)) => {
                let name = playback::subckt_name(entry, index);
                std::fs::create_dir_all(folder_of(column))?;
                let path = folder_of(column).join(format!("{name}.sp"));
                std::fs::write(&path, playback::subckt(file, entry, index))?;
                let path = path.canonicalize()?;
                jobs.push(Job {
                    label: format!("{} {column} {} playback", pad.name, bench.name()),
                    folder: folder_of(column).join("play"),
                    deck: play_deck(pad, bench, corner, &path, &name, &ku, &kd, plan)?,
                    environment: vec![],
                    files: vec![],
                });
                problems.push(None);
            }
            Err(problem) => problems.push(Some(problem)),
        }
    }

    let transistor_count = columns.len();
    let results = spice::runner::run_each(jobs, workers, "verify");
    for result in &results[..transistor_count] {
        if let Err(error) = result {
            bail!("transistor side failed: {error:#}");
        }
    }
    let mut play_results = results[transistor_count..].iter();

    let mut outcomes = Vec::new();
    for ((column, problem), plan) in columns.iter().zip(problems).zip(&plans) {
        let corner = pad.corner(column)?;
        let pad_folder = folder_of(column).join("pad");
        let play_folder = folder_of(column).join("play");
        let trace_file = if bench == Bench::Quick { "edges.txt" } else { "loads.txt" };
        let transistor_traces = if plan.edges_wanted { read_traces(&pad_folder.join(trace_file), loads.len(), plan.stop)? } else { Vec::new() };
        let transistor_quick = if bench == Bench::Quick { Some(read_quick(&pad_folder, start, stop)?) } else { None };
        let problem = problem.or_else(|| play_results.next().unwrap().as_ref().err().map(|error| format!("{error:#}")));
        let playback = match problem {
            None => (|| -> Result<_> {
                let traces = if plan.edges_wanted { read_traces(&play_folder.join(trace_file), loads.len(), plan.stop)? } else { Vec::new() };
                let quick = if bench == Bench::Quick { Some(read_quick(&play_folder, start, stop)?) } else { None };
                Ok((traces, quick))
            })()
            .map_err(|error| format!("{error:#}")),
            Some(problem) => Err(problem),
        };
        let names: &[&'static str] = match (bench, plan.edges_wanted) {
            (Bench::Quick, true) => &["iv_err_pct", "clamp_err_pct", "ccomp_err_pct", "level_err_pct", "delay_err_pct"],
            (Bench::Quick, false) => &["iv_err_pct", "clamp_err_pct", "ccomp_err_pct"],
            (Bench::Tran, _) => &["delay_err_pct", "edge_err_pct"],
        };
        let (figures, per_load) = match playback {
            Ok((traces, quick)) => {
                let per_load: Vec<LoadFigures> =
                    loads.iter().zip(transistor_traces.iter().zip(&traces)).map(|(load, (t, p))| load_figures(&load.name, t, p, plan)).collect();
                let mut figures = Vec::new();
                if let (Some(t), Some(p)) = (&transistor_quick, &quick) {
                    figures.extend(quick_figures(corner, most, t, p));
                }
                if bench == Bench::Quick && plan.edges_wanted {
                    let level = per_load.iter().map(|f| f.level_pct).fold(0.0, f64::max);
                    figures.push(Figure { name: "level_err_pct", value: level, at: format!("load {}, before and after each edge", loads[0].name) });
                    figures.push(edge_worst("delay_err_pct", &per_load, |e| e.delay_pct, "input to pad mid level")?);
                } else if bench == Bench::Tran {
                    figures.push(edge_worst("delay_err_pct", &per_load, |e| e.delay_pct, "input to pad mid level")?);
                    figures.push(edge_worst("edge_err_pct", &per_load, |e| e.transition_pct, "20 % to 80 % at the pad")?);
                }
                (figures, per_load)
            }
            Err(problem) => {
                eprintln!("verify: column {column}: the playback gave nothing to compare ({problem}); every figure is a miss");
                (names.iter().map(|name| Figure { name, value: MISS, at: "no playback".into() }).collect(), Vec::new())
            }
        };
        outcomes.push(Outcome { column: column.clone(), figures, loads: per_load });
    }
    Ok(outcomes)
}

pub fn report(pad: &Pad, bench: Bench, outcomes: &[Outcome], command: &str) -> String {
    let mut text = format!("# {} {} bench\n\nMade by `{command}`.\n\n| Column | Figure | Value | Worst at |\n| --- | --- | --- | --- |\n", pad.cell, bench.name());
    for outcome in outcomes {
        for figure in &outcome.figures {
            let _ = writeln!(text, "| {} | {} | {:.3} | {} |", outcome.column, figure.name, figure.value, figure.at);
        }
    }
    let _ = writeln!(text, "\n| Column | Load | Edge | Delay transistor (ps) | Delay playback (ps) | 20-80 % transistor (ps) | 20-80 % playback (ps) |\n| --- | --- | --- | --- | --- | --- | --- |");
    for outcome in outcomes {
        for load in &outcome.loads {
            for (index, edge) in load.edges.iter().enumerate() {
                if let Some(edge) = edge {
                    let _ = writeln!(
                        text,
                        "| {} | {} | {} | {:.1} | {:.1} | {:.1} | {:.1} |",
                        outcome.column,
                        load.load,
                        if index == 0 { "rising" } else { "falling" },
                        edge.transistor_delay * 1e12,
                        edge.playback_delay * 1e12,
                        edge.transistor_transition * 1e12,
                        edge.playback_transition * 1e12
                    );
                }
            }
        }
    }
    let _ = writeln!(text, "\n| Column | Load | Duty cycle transistor (%) | Duty cycle playback (%) |\n| --- | --- | --- | --- |");
    for outcome in outcomes {
        for load in &outcome.loads {
            let _ = writeln!(text, "| {} | {} | {:.3} | {:.3} |", outcome.column, load.load, 100.0 * load.duty_transistor, 100.0 * load.duty_playback);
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
