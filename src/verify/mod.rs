// Verify stage: playback against the transistor pad

mod quick;
mod report;
mod tran;

pub use crate::figures::swing_mean;
pub use quick::{pad_capacitance, quick_figures, quick_range, read_quick, read_quick_parts, QuickRun, PAD_DECK, PLAY_DECK, R_OPEN};
pub use report::report;
pub use tran::{
    check_settled, edge_span, linear_resistance, model_timing, schedule, settle, unsettled_pct, Schedule, FINE_TAUS, GRID_STEPS, SETTLED_LIMIT_PCT, SETTLE_TAUS, TRAN_PAD_DECK, TRAN_PLAY_DECK,
};

use crate::ibis::{self, IbisFile, Model};
use crate::pad::{Corner, Load, Pad, Role, COLUMNS};
use crate::playback::{self, Shape, Switching};
use crate::simulate;
use crate::spice::nodeset::{Points, State};
use crate::spice::{self, output, Job, Source};
use crate::timing::{compare_edge, EdgeFigures, Trace};
use anyhow::{anyhow, bail, Context, Result};
use minijinja::context;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// A figure printed where the playback gave nothing to compare: it fails every limit.
pub const MISS: f64 = 1e6;

/// The driver states that a bench's transistor side runs as jobs of their own; None for one job.
fn transistor_states(bench: Bench) -> Vec<Option<State>> {
    match bench {
        Bench::Quick => vec![Some(State::Off), Some(State::Low), Some(State::High)],
        Bench::Tran => vec![None],
    }
}

fn state_name(state: State) -> &'static str {
    match state {
        State::Off => "off",
        State::Low => "low",
        State::High => "high",
    }
}

/// The run folder of the transistor side, or of one driver state of it.
fn transistor_folder(unit: &Path, state: Option<State>) -> PathBuf {
    match state {
        None => unit.join("pad"),
        Some(state) => unit.join(format!("pad_{}", state_name(state))),
    }
}

#[derive(Debug, Clone)]
pub struct Figure {
    pub name: &'static str,
    pub value: f64,
    pub at: String,
}

/// Largest difference of a signoff corner's supply (V) or temperature (C) from the pad's column.
pub const SIGNOFF_TOLERANCE: f64 = 1e-6;

#[derive(Debug)]
pub struct SignoffRun {
    pub column: String,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub folder: PathBuf,
}

/// Reads signoff's corner and files, and holds its corner to the pad's column.
pub fn signoff_run(pad: &Pad) -> Result<SignoffRun> {
    signoff_run_from(pad, &|name| std::env::var(name).ok())
}

/// As signoff_run, with the variables from `lookup`. Every variable must be set: the corner, its
/// process, res, core supply, temperature and the pad supply parameter (SIGNOFF_ and the pad
/// power port's name), which must match the pad's column within SIGNOFF_TOLERANCE, and signoff's
/// header, netlist and run folder.
pub fn signoff_run_from(pad: &Pad, lookup: &dyn Fn(&str) -> Option<String>) -> Result<SignoffRun> {
    let variable = |name: &str| lookup(name).ok_or_else(|| anyhow!("--signoff needs {name}, which signoff sets"));
    let number = |name: &str| -> Result<f64> {
        let text = variable(name)?;
        text.trim().parse::<f64>().map_err(|_| anyhow!("{name} is {text:?}, not a number"))
    };
    let column = variable("SIGNOFF_CORNER")?;
    let corner = pad.corner(&column)?;
    let supply_name = format!("SIGNOFF_{}", pad.port(Role::PadPower).name.to_ascii_uppercase());
    let (process, res) = (variable("SIGNOFF_PROCESS")?, variable("SIGNOFF_RES")?);
    let (temp, vdd, pad_supply) = (number("SIGNOFF_TEMP")?, number("SIGNOFF_VDD")?, number(&supply_name)?);
    if process != corner.process || res != corner.res {
        bail!("signoff corner {column} has process {process} and res {res}, where the pad's column has {} and {}", corner.process, corner.res);
    }
    let off = |found: f64, wanted: f64| (found - wanted).abs() > SIGNOFF_TOLERANCE;
    if off(temp, corner.temp) || off(vdd, corner.core_supply) || off(pad_supply, corner.pad_supply) {
        bail!(
            "signoff corner {column} is {temp} C, vdd {vdd} V and {supply_name} {pad_supply} V, where the pad's column is {} C, {} V and {} V",
            corner.temp,
            corner.core_supply,
            corner.pad_supply
        );
    }
    Ok(SignoffRun {
        column,
        header: PathBuf::from(variable("SIGNOFF_HEADER")?),
        netlist: PathBuf::from(variable("SIGNOFF_NETLIST")?),
        folder: PathBuf::from(variable("SIGNOFF_DIR")?),
    })
}

/// The .ibs read for playback. A file that can't be read or breaks a rule gives no playback, so
/// every figure of the bench is printed as a miss.
pub fn read_model(path: &Path) -> Result<IbisFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let file = ibis::reader::parse(&text).with_context(|| format!("{}", path.display()))?;
    ibis::rules::check(&file).with_context(|| format!("{} breaks a rule", path.display()))?;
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

/// SPICE lines of a load hanging from `node`, its elements named after `tag`. A receiving pad at
/// the far end is the lines that `receiver` gives for the far node.
pub fn load_lines(load: &Load, node: &str, tag: &str, supply: f64, receiver: &dyn Fn(&str) -> String) -> String {
    let mut lines = Vec::new();
    let mut at = node.to_string();
    if load.r_series > 0.0 {
        lines.push(format!("rseries_{tag} {at} {tag}_series {}", load.r_series));
        at = format!("{tag}_series");
    }
    if let Some((z0, delay)) = load.line {
        lines.push(format!("oline_{tag} {at} 0 {tag}_far 0 line_{tag}"));
        lines.push(format!(".model line_{tag} ltra r=0 g=0 l={} c={} len=1", z0 * delay, delay / z0));
        at = format!("{tag}_far");
    }
    if load.c > 0.0 {
        lines.push(format!("cload_{tag} {at} 0 {}", load.c));
    }
    if let Some(r) = load.r {
        lines.push(format!("rload_{tag} {at} {tag}_end {r}"));
        lines.push(format!("vload_{tag} {tag}_end 0 dc {}", load.v_share * supply));
    }
    if load.receiver {
        lines.push(receiver(&at));
    }
    lines.join("\n")
}

fn column_index(column: &str) -> usize {
    COLUMNS.iter().position(|name| *name == column).unwrap()
}

fn bench_loads(pad: &Pad, bench: Bench) -> Result<Vec<&Load>> {
    match bench {
        Bench::Quick => Ok(vec![quick::quick_load(pad)?]),
        Bench::Tran => {
            if pad.verify_loads.is_empty() {
                bail!("{} has no verify_load", pad.file.display());
            }
            Ok(pad.verify_loads.iter().collect())
        }
    }
}

/// The transistor side's deck, with the nodesets of the driver state it starts from where the
/// column has them: the quick bench starts with the driver off, the tran bench with it low.
#[allow(clippy::too_many_arguments)]
pub fn pad_deck(pad: &Pad, bench: Bench, corner: &Corner, source: &Source, plan: &Schedule, loads: &[&Load], points: &Points, state: Option<State>) -> Result<String> {
    // A quick deck that runs no edge takes no timing from the model, so that signoff's fault
    // runs, whose models differ, find the clean run's transistor results in the cache.
    let quiet = Schedule::pattern(simulate::EDGE, 10e-9, false);
    let plan = if bench == Bench::Quick && !(plan.edges_wanted && state == Some(State::Low)) { &quiet } else { plan };
    let model = &pad.models[0];
    let (enable_on, enable_off) = spice::enable_levels(model, corner);
    let common = context! {
        cell => pad.cell, column => corner.column,
        preamble => spice::preamble(pad, corner, source)?, limits => spice::LIMITS,
        supplies => spice::supplies(pad, model, corner),
        enable_on => enable_on, enable_off => enable_off, core => corner.core_supply,
        transient_setup => pad.transient_setup.clone(),
        first_edge => plan.first_edge, edge => simulate::EDGE, width => plan.half - simulate::EDGE, period => 2.0 * plan.half,
        step => plan.step, stop => plan.stop, edges => plan.edges_wanted,
        max_step => plan.max_step, grid => plan.grid(),
    };
    match bench {
        Bench::Quick => {
            let state = state.unwrap_or(State::Off);
            let dut = context! {
                dut => spice::instance(pad, "dut", "pad", "data", "enable"),
                nodesets => spice::nodeset::for_state(points, &corner.column, state, "xdut"),
                state => state_name(state),
            };
            quick::pad_deck(pad, corner, common, loads[0], dut)
        }
        Bench::Tran => tran::pad_deck(pad, corner, common, loads, points),
    }
}

/// A playback subcircuit written for a bench: its file, name and leftover-current node count.
pub struct Played {
    pub path: PathBuf,
    pub name: String,
    pub nodes: usize,
}

pub fn play_deck(pad: &Pad, bench: Bench, corner: &Corner, played: &Played, sources: &[(String, String)], plan: &Schedule, loads: &[&Load]) -> Result<String> {
    let sources: Vec<_> = sources.iter().map(|(node, pwl)| context! { node => node, pwl => pwl }).collect();
    let ports = playback::ports(played.nodes);
    let ports = ports.strip_prefix("pad vdd vss ").unwrap_or(&ports).to_string();
    let common = context! {
        subckt => played.name, playback => played.path.display().to_string(), pad_supply => corner.pad_supply,
        sources => sources, ports => ports, step => plan.step, stop => plan.stop, edges => plan.edges_wanted,
        max_step => plan.max_step, grid => plan.grid(),
    };
    match bench {
        Bench::Quick => quick::play_deck(pad, corner, common, loads[0]),
        Bench::Tran => tran::play_deck(corner, common, loads, played),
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
    /// Each load's probes, transistor against playback.
    pub loads: Vec<LoadFigures>,
    /// The tran bench's playback into each of the model's own fixtures, against its waveform tables.
    pub fixtures: Vec<LoadFigures>,
    /// The tran bench's playback of only the first two waveforms of each edge, on each load.
    pub two_waveform: Vec<LoadFigures>,
    /// The transistor pad's inner nodes on each load, rising and falling edge.
    pub gates: Vec<GateRow>,
}

#[derive(Debug, Clone)]
pub struct GateRow {
    pub load: String,
    pub node: String,
    pub timing: [crate::timing::GateTiming; 2],
}

fn edge_worst(name: &'static str, loads: &[LoadFigures], pick: fn(&EdgeFigures) -> f64, what: &str) -> Result<Figure> {
    let mut found = Figure { name, value: 0.0, at: String::new() };
    if loads.iter().all(|figures| figures.edges.is_empty()) {
        bail!("{name}: no edge to compare");
    }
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

/// The figures that a bench prints for each column; the quick bench's edge figures only where
/// the model has waveforms.
fn figure_names(bench: Bench, edges_wanted: bool) -> &'static [&'static str] {
    match (bench, edges_wanted) {
        (Bench::Quick, true) => &["iv_err_pct", "clamp_err_pct", "ccomp_err_pct", "level_err_pct", "delay_err_pct"],
        (Bench::Quick, false) => &["iv_err_pct", "clamp_err_pct", "ccomp_err_pct"],
        (Bench::Tran, _) => &["delay_err_pct", "edge_err_pct"],
    }
}

/// One ngspice run on each side: a column with the loads of its deck (the quick bench's load, or
/// one load of the tran bench), its own schedule and run folder.
struct Unit<'a> {
    column: String,
    loads: Vec<&'a Load>,
    plan: Schedule,
    folder: PathBuf,
}

/// The tran bench runs each load as a job of its own, so that every operating point is one pad's
/// and the loads spread over the workers; each load gets its own schedule.
/// The quick bench runs its edges only where the model has waveforms.
fn units<'a>(pad: &'a Pad, bench: Bench, entry: Option<&Model>, columns: &[String], folder_of: &dyn Fn(&str) -> PathBuf) -> Result<Vec<Unit<'a>>> {
    let mut found = Vec::new();
    for column in columns {
        let groups: Vec<(Vec<&Load>, PathBuf)> = match bench {
            Bench::Quick => vec![(vec![quick::quick_load(pad)?], folder_of(column))],
            Bench::Tran => bench_loads(pad, bench)?.into_iter().map(|load| (vec![load], folder_of(column).join(&load.name))).collect(),
        };
        for (loads, folder) in groups {
            let plan = bench_schedule(pad, bench, entry, column, &loads)?;
            found.push(Unit { column: column.clone(), loads, plan, folder });
        }
    }
    Ok(found)
}

/// The schedule of a bench's run on some loads at a column. The tran bench takes its driver
/// timing from the pad description, so that its transistor decks are the same for every model
/// and a fault run finds them in the cache. The quick bench takes it from the model.
pub fn bench_schedule(pad: &Pad, bench: Bench, entry: Option<&Model>, column: &str, loads: &[&Load]) -> Result<Schedule> {
    let (corner, index) = (pad.corner(column)?, column_index(column));
    let timing = match bench {
        Bench::Quick => model_timing(entry, index, corner.pad_supply),
        Bench::Tran => pad.tran_timing(index)?,
    };
    let mut plan = schedule(&timing, corner.pad_supply, loads).spaced(pad.verify.half_period, pad.verify.max_step);
    plan.edges_wanted = bench == Bench::Tran || entry.is_some_and(|model| !model.waveforms.is_empty());
    Ok(plan)
}

/// What a playback job stands for.
enum Side {
    Whole(usize),
    TwoWaveform(usize),
    Fixtures(usize),
}

/// What every step of a bench run reads: the bench, the pad and where its columns run.
struct Setup<'a> {
    bench: Bench,
    pad: &'a Pad,
    folder_of: &'a dyn Fn(&str) -> PathBuf,
    source_of: &'a dyn Fn(&str) -> Source,
    environment: Vec<(String, String)>,
    cache: Option<PathBuf>,
    method: playback::Method,
}

impl Setup<'_> {
    fn label(&self, unit: &Unit, side: &str) -> String {
        match self.bench {
            Bench::Quick => format!("{} {} quick {side}", self.pad.name, unit.column),
            Bench::Tran => format!("{} {} tran {} {side}", self.pad.name, unit.column, unit.loads[0].name),
        }
    }

    fn trace_file(&self) -> &'static str {
        if self.bench == Bench::Quick {
            "edges.txt"
        } else {
            "loads.txt"
        }
    }

    fn probe_count(&self, unit: &Unit) -> usize {
        if self.bench == Bench::Quick {
            1
        } else {
            unit.loads.iter().map(|load| tran::probe_names(load).len()).sum()
        }
    }

    fn names_of(&self, unit: &Unit) -> Vec<String> {
        if self.bench == Bench::Quick {
            vec![unit.loads[0].name.clone()]
        } else {
            unit.loads.iter().flat_map(|load| tran::probe_names(load)).collect()
        }
    }
}

/// How a bench run plays back and whether it keeps the transistor results.
#[derive(Debug, Clone, Copy)]
pub struct Settings {
    /// transistor results kept in build/cache and found there by later runs of the same decks
    pub cache: bool,
    pub method: playback::Method,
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
    settings: Settings,
) -> Result<Vec<Outcome>> {
    let setup = Setup { bench, pad, folder_of, source_of, environment, cache: settings.cache.then(|| PathBuf::from("build/cache")), method: settings.method };

    // a model that can't be read or breaks a rule gives no playback; the transistor side still
    // runs, and every figure is a miss
    let model = read_model(ibs);
    let entry = model.as_ref().ok().map(|file| &file.models[0]);
    if bench == Bench::Tran && entry.is_some_and(|model| model.waveforms.is_empty()) {
        bail!("{} has no waveforms for the tran bench; verify the candidate model with --ibs", ibs.display());
    }
    let units = units(pad, bench, entry, columns, folder_of)?;

    // both sides' jobs, the transistor's first
    let points = operating_points(&setup, columns, workers)?;
    let mut jobs = transistor_jobs(&setup, &units, &points)?;
    let transistor_count = jobs.len();
    let mut playback = Playback::default();
    match &model {
        Ok(file) => {
            for column in columns {
                playback.add_column(&setup, file, column, &units)?;
            }
        }
        Err(error) => {
            for column in columns {
                playback.problems.insert(column.clone(), format!("{error:#}"));
            }
        }
    }
    jobs.append(&mut playback.jobs);

    let results = spice::runner::run_each_needing(jobs, transistor_count, workers, "verify");
    for result in &results[..transistor_count] {
        if let Err(error) = result {
            bail!("transistor side failed: {error:#}");
        }
    }

    // transistor traces and sweeps of each unit, then the playback compared with them
    let mut transistor = Vec::new();
    let mut gates: BTreeMap<String, Vec<GateRow>> = BTreeMap::new();
    for unit in &units {
        let (traces, quick, rows) = read_transistor(&setup, unit)?;
        gates.entry(unit.column.clone()).or_default().extend(rows);
        transistor.push((traces, quick));
    }
    let compared = compare(&setup, &units, &transistor, &model, &playback, &results[transistor_count..]);

    // figures of each column
    let mut outcomes = Vec::new();
    for column in columns {
        let gates = gates.remove(column).unwrap_or_default();
        outcomes.push(column_outcome(&setup, column, &units, entry, &playback.problems, &compared, &transistor, gates)?);
    }
    Ok(outcomes)
}

/// Operating points of the transistor side, from nodesets where the column asks for them.
fn operating_points(setup: &Setup, columns: &[String], workers: usize) -> Result<Points> {
    let pad = setup.pad;
    spice::nodeset::operating_points(
        pad,
        columns,
        &|corner| spice::preamble(pad, corner, &(setup.source_of)(&corner.column)),
        &spice::instance(pad, "dut", "pad", "data", "enable"),
        &|column| (setup.folder_of)(column).join("operating_point"),
        &setup.environment,
        setup.cache.clone(),
        workers,
        "verify",
    )
    .context("transistor side failed")
}

/// The transistor side's jobs. The quick bench's runs as three jobs, one for each driver state,
/// so that each starts from its own state's nodesets.
fn transistor_jobs(setup: &Setup, units: &[Unit], points: &Points) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    for unit in units {
        let corner = setup.pad.corner(&unit.column)?;
        for state in transistor_states(setup.bench) {
            jobs.push(Job {
                label: setup.label(unit, &format!("transistor{}", state.map(|state| format!(" driver {}", state_name(state))).unwrap_or_default())),
                folder: transistor_folder(&unit.folder, state),
                deck: pad_deck(setup.pad, setup.bench, corner, &(setup.source_of)(&unit.column), &unit.plan, &unit.loads, points, state)?,
                environment: setup.environment.clone(),
                files: vec![],
                cache: setup.cache.clone(),
            });
        }
    }
    Ok(jobs)
}

/// Each edge's switching coefficients of a column, of every waveform and of the first two.
type Solved = Option<((Switching, Switching), (Switching, Switching))>;

fn solve(entry: &Model, index: usize, shape: &Shape) -> Result<Solved> {
    if entry.waveforms.is_empty() {
        return Ok(None);
    }
    let whole = (playback::switching(entry, index, true, shape)?, playback::switching(entry, index, false, shape)?);
    let none = Shape::none();
    let pair = (
        playback::switching_of(entry, &playback::first_two(entry, true), index, &none)?,
        playback::switching_of(entry, &playback::first_two(entry, false), index, &none)?,
    );
    Ok(Some((whole, pair)))
}

/// The playback's sources on a schedule: the switching coefficients on its edges, or held at
/// zero where it runs no edge.
fn sources(solved: &Solved, nodes: usize, plan: &Schedule, two_only: bool) -> Result<Vec<(String, String)>> {
    let pattern: Vec<(f64, bool)> = vec![(plan.first_edge, true), (plan.first_edge + plan.half, false)];
    match (solved, plan.edges_wanted) {
        (Some((whole, pair)), true) => {
            let (rise, fall) = if two_only { pair } else { whole };
            playback::pattern_sources(rise, fall, &pattern, plan.stop)
        }
        _ => {
            let mut quiet = vec![("ku".to_string(), "pwl(0 0 1 0)".to_string()), ("kd".to_string(), "pwl(0 0 1 0)".to_string())];
            quiet.extend((0..if two_only { 0 } else { nodes }).map(|node| (format!("l{node}"), "pwl(0 0 1 0)".to_string())));
            Ok(quiet)
        }
    }
}

/// The playback side's jobs, what each stands for, and the columns whose playback could not be
/// set up.
#[derive(Default)]
struct Playback {
    jobs: Vec<Job>,
    sides: Vec<Side>,
    fixture_plans: BTreeMap<usize, Schedule>,
    problems: BTreeMap<String, String>,
}

impl Playback {
    /// A column's subcircuits, then a run for each unit, for the tran bench the two-waveform
    /// playback of each unit too and the playback into the model's own fixtures.
    fn add_column(&mut self, setup: &Setup, file: &IbisFile, column: &String, units: &[Unit]) -> Result<()> {
        let (pad, bench) = (setup.pad, setup.bench);
        let entry = &file.models[0];
        let corner = pad.corner(column)?;
        let index = column_index(column);
        let folder = (setup.folder_of)(column);
        std::fs::create_dir_all(&folder)?;

        // write the column's subcircuits, then solve its edges once
        let name = playback::subckt_name(entry, index);
        let write = |stem: &str, shape: &Shape| -> Result<Played> {
            let path = folder.join(format!("{stem}.sp"));
            std::fs::write(&path, playback::subckt(file, entry, index, shape, stem))?;
            Ok(Played { path: path.canonicalize()?, name: stem.to_string(), nodes: shape.count() })
        };
        let shape = playback::shape(entry, index, setup.method);
        let whole = write(&name, &shape)?;
        let two = write(&format!("{name}_two"), &Shape::none())?;
        let solved = match solve(entry, index, &shape) {
            Ok(solved) => solved,
            Err(error) => {
                self.problems.insert(column.clone(), format!("{error:#}"));
                return Ok(());
            }
        };

        // run each unit, whole and with two waveforms
        for (number, unit) in units.iter().enumerate().filter(|(_, unit)| &unit.column == column) {
            let deck = play_deck(pad, bench, corner, &whole, &sources(&solved, shape.count(), &unit.plan, false)?, &unit.plan, &unit.loads)?;
            self.push(setup.label(unit, "playback"), unit.folder.join("play"), deck, Side::Whole(number));
            if bench == Bench::Tran {
                let deck = play_deck(pad, bench, corner, &two, &sources(&solved, shape.count(), &unit.plan, true)?, &unit.plan, &unit.loads)?;
                self.push(setup.label(unit, "two-waveform playback"), unit.folder.join("play_two"), deck, Side::TwoWaveform(number));
            }
        }

        // play into the model's own fixtures
        if bench == Bench::Tran {
            let fixtures = tran::fixture_loads(entry, index);
            let loads: Vec<&Load> = fixtures.iter().map(|(load, _, _)| load).collect();
            let plan = tran::fixture_plan(pad, entry, index, corner.pad_supply, &loads)?;
            let deck = play_deck(pad, bench, corner, &whole, &sources(&solved, shape.count(), &plan, false)?, &plan, &loads)?;
            self.push(format!("{} {column} tran fixtures playback", pad.name), folder.join("fixtures"), deck, Side::Fixtures(index));
            self.fixture_plans.insert(index, plan);
        }
        Ok(())
    }

    fn push(&mut self, label: String, folder: PathBuf, deck: String, side: Side) {
        self.jobs.push(Job { label, folder, deck, environment: vec![], files: vec![], cache: None });
        self.sides.push(side);
    }
}

/// A unit's transistor traces (each checked to settle), its quick-bench sweeps, and the timing
/// of the pad's inner nodes on the tran bench.
fn read_transistor(setup: &Setup, unit: &Unit) -> Result<(Vec<Trace>, Option<QuickRun>, Vec<GateRow>)> {
    let (pad, bench) = (setup.pad, setup.bench);
    let pad_folder = if bench == Bench::Quick { transistor_folder(&unit.folder, Some(State::Low)) } else { transistor_folder(&unit.folder, None) };
    let traces = if unit.plan.edges_wanted { read_traces(&pad_folder.join(setup.trace_file()), setup.probe_count(unit), unit.plan.stop)? } else { Vec::new() };
    for (name, trace) in setup.names_of(unit).iter().zip(&traces) {
        check_settled(name, trace, &unit.plan).with_context(|| format!("transistor side, column {}, {}", unit.column, pad_folder.display()))?;
    }
    let quick = if bench == Bench::Quick {
        let (start, stop) = quick_range(pad);
        let [off, low, high] = [State::Off, State::Low, State::High].map(|state| transistor_folder(&unit.folder, Some(state)));
        Some(read_quick_parts([&off, &low, &high], start, stop, pad.corner(&unit.column)?.pad_supply)?)
    } else {
        None
    };
    let mut gates = Vec::new();
    if bench == Bench::Tran && !pad.verify.probes.is_empty() {
        let count = unit.loads.len() * pad.verify.probes.len();
        let inner = read_traces(&pad_folder.join("gates.txt"), count, unit.plan.stop)?;
        let names = unit.loads.iter().flat_map(|load| pad.verify.probes.iter().map(move |probe| (load.name.clone(), probe.clone())));
        for ((load, node), trace) in names.zip(&inner) {
            let timing = [0, 1].map(|index| crate::timing::gate_timing(trace, &unit.plan.edges[index], unit.plan.half, 0.1e-9));
            gates.push(GateRow { load, node, timing });
        }
    }
    Ok((traces, quick, gates))
}

type Transistor = (Vec<Trace>, Option<QuickRun>);
type Compared<T> = std::result::Result<T, String>;
type WholeRun = Compared<(Vec<LoadFigures>, Option<QuickRun>)>;

/// The playback runs compared with the transistor: each unit's whole playback, its two-waveform
/// playback, and each column's fixtures.
struct Comparison {
    whole: Vec<Option<WholeRun>>,
    two: Vec<Vec<LoadFigures>>,
    fixtures: BTreeMap<usize, Compared<Vec<LoadFigures>>>,
}

fn compare(setup: &Setup, units: &[Unit], transistor: &[Transistor], model: &Result<IbisFile>, playback: &Playback, results: &[Result<()>]) -> Comparison {
    let mut found = Comparison { whole: units.iter().map(|_| None).collect(), two: units.iter().map(|_| Vec::new()).collect(), fixtures: BTreeMap::new() };
    for (side, result) in playback.sides.iter().zip(results) {
        let result = result.as_ref().map_err(|error| format!("{error:#}"));
        match *side {
            Side::Whole(number) => found.whole[number] = Some(result.and_then(|_| compare_unit(setup, &units[number], &transistor[number].0, "play", true))),
            Side::TwoWaveform(number) => {
                if let Ok((figures, _)) = result.and_then(|_| compare_unit(setup, &units[number], &transistor[number].0, "play_two", false)) {
                    found.two[number] = figures;
                }
            }
            Side::Fixtures(index) => {
                let folder = (setup.folder_of)(COLUMNS[index]).join("fixtures");
                let entry = &model.as_ref().unwrap().models[0];
                let compared = result.and_then(|_| tran::compare_fixtures(entry, index, &folder, &playback.fixture_plans[&index]).map_err(|error| format!("{error:#}")));
                found.fixtures.insert(index, compared);
            }
        }
    }
    found
}

/// One playback run of a unit against its transistor traces, with the quick bench's sweeps where
/// `whole` is set.
fn compare_unit(setup: &Setup, unit: &Unit, transistor: &[Trace], run: &str, whole: bool) -> WholeRun {
    let folder = unit.folder.join(run);
    (|| -> Result<_> {
        let traces = if unit.plan.edges_wanted { read_traces(&folder.join(setup.trace_file()), setup.probe_count(unit), unit.plan.stop)? } else { Vec::new() };
        let figures: Vec<LoadFigures> = setup.names_of(unit).iter().zip(transistor.iter().zip(&traces)).map(|(name, (t, p))| load_figures(name, t, p, &unit.plan)).collect();
        let quick = if setup.bench == Bench::Quick && whole {
            let (start, stop) = quick_range(setup.pad);
            Some(read_quick(&folder, start, stop, setup.pad.corner(&unit.column)?.pad_supply)?)
        } else {
            None
        };
        Ok((figures, quick))
    })()
    .map_err(|error| format!("{error:#}"))
}

/// The figures of one column; a playback that failed on any of its runs makes every figure a miss.
#[allow(clippy::too_many_arguments)]
fn column_outcome(
    setup: &Setup,
    column: &String,
    units: &[Unit],
    entry: Option<&Model>,
    problems: &BTreeMap<String, String>,
    compared: &Comparison,
    transistor: &[Transistor],
    gates: Vec<GateRow>,
) -> Result<Outcome> {
    let index = column_index(column);
    let edges_wanted = units.iter().any(|unit| &unit.column == column && unit.plan.edges_wanted);
    let mine: Vec<usize> = (0..units.len()).filter(|&number| &units[number].column == column).collect();
    let mut problem = problems.get(column).cloned();
    for &number in &mine {
        match &compared.whole[number] {
            Some(Ok(_)) => {}
            Some(Err(error)) => problem = problem.or(Some(error.clone())),
            None => problem = problem.or(Some("no playback ran".into())),
        }
    }
    if let Some(Err(error)) = compared.fixtures.get(&index) {
        problem = problem.or(Some(format!("fixtures: {error}")));
    }
    if let Some(problem) = problem {
        eprintln!("verify: column {column}: the playback gave nothing to compare ({problem}); every figure is a miss");
        // without a readable model its waveforms are unknown, so the quick bench names theirs too
        let names = figure_names(setup.bench, edges_wanted || entry.is_none());
        return Ok(Outcome {
            column: column.clone(),
            figures: names.iter().map(|name| Figure { name, value: MISS, at: "no playback".into() }).collect(),
            loads: Vec::new(),
            fixtures: Vec::new(),
            two_waveform: Vec::new(),
            gates,
        });
    }

    // each unit's loads and quick figures
    let corner = setup.pad.corner(column)?;
    let (_, most) = setup.pad.supply_span();
    let mut per_load: Vec<LoadFigures> = Vec::new();
    let mut figures = Vec::new();
    for &number in &mine {
        let (loads, quick) = compared.whole[number].as_ref().unwrap().as_ref().unwrap();
        per_load.extend(loads.iter().cloned());
        if let (Some(playback), Some(transistor)) = (quick, &transistor[number].1) {
            figures.extend(quick_figures(corner, most, transistor, playback));
        }
    }
    let own: Vec<LoadFigures> = compared.fixtures.get(&index).and_then(|found| found.as_ref().ok()).cloned().unwrap_or_default();
    if setup.bench == Bench::Quick && edges_wanted {
        figures.extend(quick_edge_figures(entry.unwrap(), index, &per_load)?);
    } else if setup.bench == Bench::Tran {
        let every: Vec<LoadFigures> = per_load.iter().chain(&own).cloned().collect();
        figures.push(edge_worst("delay_err_pct", &every, |e| e.delay_pct, "input to pad mid level")?);
        figures.push(edge_worst("edge_err_pct", &every, |e| e.transition_pct, "20 % to 80 % at the pad")?);
    }
    let two_waveform = mine.iter().flat_map(|&number| compared.two[number].iter().cloned()).collect();
    Ok(Outcome { column: column.clone(), figures, loads: per_load, fixtures: own, two_waveform, gates })
}

/// level_err_pct and delay_err_pct of the quick bench: the level is the worse of the load's
/// and of the waveform tables' ends against the I-V tables.
fn quick_edge_figures(model: &Model, index: usize, per_load: &[LoadFigures]) -> Result<[Figure; 2]> {
    let load_level = per_load.iter().map(|f| f.level_pct).fold(0.0, f64::max);
    let table_level = model.waveforms.iter().map(|wave| model.level_error_pct(wave, index)).fold(0.0, f64::max);
    let (value, at) = if load_level >= table_level {
        (load_level, format!("load {}, before and after each edge", per_load[0].load))
    } else {
        (table_level, "a waveform's end against the DC level of the I-V tables".to_string())
    };
    Ok([Figure { name: "level_err_pct", value, at }, edge_worst("delay_err_pct", per_load, |e| e.delay_pct, "input to pad mid level")?])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::timing::Edge;

    fn signoff_variables() -> Vec<(&'static str, &'static str)> {
        vec![
            ("SIGNOFF_CORNER", "min"),
            ("SIGNOFF_PROCESS", "ss"),
            ("SIGNOFF_RES", "wcs"),
            ("SIGNOFF_TEMP", "125"),
            ("SIGNOFF_VDD", "1.08"),
            ("SIGNOFF_IOVDD", "3.0"),
            ("SIGNOFF_HEADER", "/run/header.spice"),
            ("SIGNOFF_NETLIST", "/run/cells.spice"),
            ("SIGNOFF_DIR", "/run"),
        ]
    }

    fn signoff_with(pad: &Pad, change: &[(&str, Option<&str>)]) -> Result<SignoffRun> {
        let mut variables: Vec<(String, String)> = signoff_variables().iter().map(|(name, value)| (name.to_string(), value.to_string())).collect();
        for (name, value) in change {
            variables.retain(|(known, _)| known != name);
            if let Some(value) = value {
                variables.push((name.to_string(), value.to_string()));
            }
        }
        signoff_run_from(pad, &|name| variables.iter().find(|(known, _)| known == name).map(|(_, value)| value.clone()))
    }

    #[test]
    fn signoff_corner_held_to_the_column() {
        println!("signoff: every variable missing fails, each value just past its tolerance fails, just inside passes");
        let pad = Pad::load(Path::new("tests/cases/rdpad.toml")).unwrap();
        let run = signoff_with(&pad, &[]).unwrap();
        assert_eq!((run.column.as_str(), run.folder.as_path()), ("min", Path::new("/run")));
        for (name, _) in signoff_variables() {
            let error = signoff_with(&pad, &[(name, None)]).unwrap_err().to_string();
            assert!(error.contains(name), "{name}: {error}");
        }
        let inside = SIGNOFF_TOLERANCE * 0.9;
        let past = SIGNOFF_TOLERANCE * 1.1;
        for (name, value) in [("SIGNOFF_TEMP", 125.0), ("SIGNOFF_VDD", 1.08), ("SIGNOFF_IOVDD", 3.0)] {
            for sign in [1.0, -1.0] {
                let near = format!("{}", value + sign * inside);
                let far = format!("{}", value + sign * past);
                assert!(signoff_with(&pad, &[(name, Some(&near))]).is_ok(), "{name} = {near}");
                let error = signoff_with(&pad, &[(name, Some(&far))]).unwrap_err().to_string();
                println!("  {name} = {far}: {error}");
            }
        }
        for (name, value) in [("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_RES", "typ"), ("SIGNOFF_CORNER", "nokit"), ("SIGNOFF_TEMP", "hot")] {
            let error = signoff_with(&pad, &[(name, Some(value))]).unwrap_err().to_string();
            println!("  {name} = {value}: {error}");
        }
    }

    fn two_edges() -> Schedule {
        Schedule {
            step: 1e-12,
            max_step: 1e-12,
            fine: 10e-9,
            stop: 21e-9,
            first_edge: 1e-9,
            half: 10e-9,
            edges_wanted: true,
            edges: vec![Edge { input_at: 1.025e-9, window_end: 11e-9, rising: true }, Edge { input_at: 11.025e-9, window_end: 21e-9, rising: false }],
        }
    }

    /// A 0 to 1 V pulse with 200 ps linear edges at 1.2 ns and 11.2 ns, plus `offset(t)`.
    fn pulse(offset: &dyn Fn(f64) -> f64) -> Trace {
        let times: Vec<f64> = (0..=21000).map(|i| i as f64 * 1e-12).collect();
        let volts = times.iter().map(|&t| ((t - 1.2e-9) / 0.2e-9).clamp(0.0, 1.0) - ((t - 11.2e-9) / 0.2e-9).clamp(0.0, 1.0) + offset(t)).collect();
        Trace { times, volts }
    }

    #[test]
    fn level_error_against_an_offset() {
        println!("level_err_pct: a playback 33 mV off a 1 V swing gives 3.3 %; the larger of two offsets wins in either order");
        let transistor = pulse(&|_| 0.0);
        let found = load_figures("offset", &transistor, &pulse(&|_| 0.033), &two_edges());
        println!("  whole trace 33 mV high: {:.4} %", found.level_pct);
        assert!((found.level_pct - 3.3).abs() < 1e-6);
        for (before, after) in [(0.02, 0.03), (0.03, 0.02)] {
            let found = load_figures("two", &transistor, &pulse(&|t| if t < 5e-9 { before } else { after }), &two_edges());
            println!("  {before} V before the rise, {after} V after it: {:.4} %", found.level_pct);
            assert!((found.level_pct - 3.0).abs() < 1e-6);
        }
    }

    fn edge_figures(delay: f64, transition: f64) -> Option<EdgeFigures> {
        Some(EdgeFigures { delay_pct: delay, transition_pct: transition, transistor_delay: 1e-9, playback_delay: 1e-9, transistor_transition: 1e-9, playback_transition: 1e-9, voltage_pct: 0.0, missed: false })
    }

    fn load(name: &str, rising: (f64, f64), falling: (f64, f64)) -> LoadFigures {
        LoadFigures { load: name.into(), level_pct: 0.0, edges: vec![edge_figures(rising.0, rising.1), edge_figures(falling.0, falling.1)], duty_transistor: 0.5, duty_playback: 0.5 }
    }

    #[test]
    fn worst_edge_first_or_last() {
        println!("edge_worst: the worst delay and 20 % to 80 % error win whether they stand first or last, and name their load and edge");
        let loads = [load("a", (4.0, 1.0), (1.0, 2.0)), load("b", (2.0, 3.0), (3.0, 6.0))];
        let delay = edge_worst("delay_err_pct", &loads, |e| e.delay_pct, "delay").unwrap();
        let edge = edge_worst("edge_err_pct", &loads, |e| e.transition_pct, "edge").unwrap();
        println!("  worst first: {} at {}; worst last: {} at {}", delay.value, delay.at, edge.value, edge.at);
        assert!(delay.value == 4.0 && delay.at.contains("load a, rising"));
        assert!(edge.value == 6.0 && edge.at.contains("load b, falling"));
        let reversed = [load("b", (3.0, 6.0), (2.0, 3.0)), load("a", (1.0, 2.0), (4.0, 1.0))];
        let delay = edge_worst("delay_err_pct", &reversed, |e| e.delay_pct, "delay").unwrap();
        let edge = edge_worst("edge_err_pct", &reversed, |e| e.transition_pct, "edge").unwrap();
        assert!(delay.value == 4.0 && delay.at.contains("load a, falling"));
        assert!(edge.value == 6.0 && edge.at.contains("load b, rising"));
        assert!(edge_worst("delay_err_pct", &[], |e| e.delay_pct, "delay").is_err());
    }

    #[test]
    fn settled_limit_both_sides() {
        println!("check_settled: a pad that creeps 0.049 % of its swing over the last tenth of a window passes, 0.051 % fails, on either edge");
        let plan = two_edges();
        for (creep, passes) in [(0.00049, true), (0.00051, false)] {
            let rising = pulse(&|t| creep * ((t - 10e-9) / 1e-9).clamp(0.0, 1.0));
            let falling = pulse(&|t| -creep * ((t - 20e-9) / 1e-9).clamp(0.0, 1.0));
            for (edge, trace) in [("rising", &rising), ("falling", &falling)] {
                let outcome = check_settled("creep", trace, &plan);
                println!("  {edge} edge, {:.3} % creep: {outcome:?}", 100.0 * creep);
                assert_eq!(outcome.is_ok(), passes);
                if let Err(error) = outcome {
                    assert!(error.to_string().contains(&format!("{edge} edge")), "{error}");
                }
            }
        }
        assert!(check_settled("flat", &pulse(&|_| 0.0), &plan).is_ok());
    }

    #[test]
    fn swing_mean_is_trapezoid() {
        println!("mean over the swing by the trapezoid rule");
        assert!((swing_mean(&[1.0, 2.0, 3.0]) - 2.0).abs() < 1e-12);
        assert!((swing_mean(&[3.0, 1.0, 1.0, 3.0]) - 5.0 / 3.0).abs() < 1e-12);
    }
}
