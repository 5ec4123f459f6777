// Verify stage: playback against the transistor pad

use crate::extract::tables::Sweep;
pub use crate::figures::swing_mean;
use crate::figures::{iv_error_pct, relative_error_pct, worst};
use crate::ibis::{self, IbisFile};
use crate::ibis::{Model, Waveform};
use crate::pad::{Corner, Load, Pad, Role, COLUMNS};
use crate::playback;
use crate::timing::{compare_edge, Edge, EdgeFigures, Trace};
use crate::simulate::{self, FREQUENCY, SWEEP_STEP};
use crate::spice::nodeset::State;
use crate::spice::{self, output, Job, Source};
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
    read_quick_parts([folder; 3], start, stop)
}

/// A quick-bench run whose driver-off (with the AC), low and high sweeps lie in three folders.
pub fn read_quick_parts(folders: [&Path; 3], start: f64, stop: f64) -> Result<QuickRun> {
    let log = std::fs::read_to_string(folders[0].join("ngspice.log")).with_context(|| format!("no ngspice.log in {}", folders[0].display()))?;
    let sweep = |folder: &Path, stem: &str| -> Result<Sweep> {
        let (volts, amps) = output::read_split_sweep(folder, stem, start, stop, SWEEP_STEP)?;
        Ok(Sweep { volts, amps })
    };
    let cpad = pad_capacitances(&log, &folders[0].join("ngspice.log").display().to_string())?;
    Ok(QuickRun { off: sweep(folders[0], "off")?, low: sweep(folders[1], "low")?, high: sweep(folders[2], "high")?, cpad })
}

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

/// The AC pad capacitance at each bias. A value at or below zero means that the AC run measured
/// nothing, and two such runs would agree, so it is an error.
pub fn pad_capacitances(log: &str, shown: &str) -> Result<Vec<f64>> {
    let names: Vec<String> = (0..AC_POINTS).map(|index| format!("cpad_{index}")).collect();
    let wanted: Vec<&str> = names.iter().map(String::as_str).collect();
    let found = output::measures(log, &wanted, shown)?;
    let values: Vec<f64> = names.iter().map(|name| found[name]).collect();
    if let Some(index) = values.iter().position(|value| *value <= 0.0) {
        bail!("{shown}: pad capacitance cpad_{index} is {:e} F, not above zero", values[index]);
    }
    Ok(values)
}

#[derive(Debug, Clone)]
pub struct Figure {
    pub name: &'static str,
    pub value: f64,
    pub at: String,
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

/// Stimulus and step of one column's transient: a rising and a falling data edge.
#[derive(Debug, Clone)]
pub struct Schedule {
    pub step: f64,
    /// Largest step once an edge's first `fine` seconds have passed.
    pub max_step: f64,
    pub fine: f64,
    pub stop: f64,
    pub first_edge: f64,
    pub half: f64,
    pub edges: Vec<Edge>,
    /// False where the model has no waveforms: the quick bench then runs no transient.
    pub edges_wanted: bool,
}

/// Time constants that each edge is given to settle: e^-9 leaves 0.012 % of the swing.
pub const SETTLE_TAUS: f64 = 9.0;
/// Largest move of the transistor pad over the last tenth of an edge's window, as a share of its
/// swing. A pad that still moves more has not settled, and its delay and 20 % to 80 % time would
/// depend on the window.
pub const SETTLED_LIMIT_PCT: f64 = 0.05;
/// Time that the driver itself takes, ahead of charging the load.
const DRIVER_TIME: f64 = 3e-9;
/// Voltage from the rail at which the driver's linear resistance is read from its tables.
const LINEAR_VOLTS: f64 = 0.1;

/// The driver's resistance near the rail, the larger of [Pulldown] and [Pullup] at LINEAR_VOLTS.
pub fn linear_resistance(model: &Model, column: usize) -> f64 {
    let pulldown = model.pulldown.at(column, LINEAR_VOLTS);
    let pullup = -model.pullup.at(column, LINEAR_VOLTS);
    LINEAR_VOLTS / pulldown.min(pullup).max(1e-9)
}

/// Settling time of the pad on a load: the driver's own time, the charge of the load at the drive
/// current, two line delays, and SETTLE_TAUS time constants of the load's capacitance (the
/// line's own included) against the driver's linear resistance, the series resistor and the
/// load's resistor. The model's C_comp is left out: it is small beside a load, and a model whose
/// C_comp is wrong by far would stretch the transistor's windows with it.
pub fn settle(load: &Load, supply: f64, drive: f64, r_linear: f64) -> f64 {
    span(load, supply, drive, r_linear, SETTLE_TAUS)
}

fn span(load: &Load, supply: f64, drive: f64, r_linear: f64, taus: f64) -> f64 {
    let line_c = load.line.map_or(0.0, |(z0, delay)| delay / z0);
    let c = load.c + line_c;
    let delays = load.line.map_or(0.0, |(_, delay)| 2.0 * delay);
    let conductance = 1.0 / (r_linear + load.r_series) + load.r.map_or(0.0, |r| 1.0 / r);
    DRIVER_TIME + c * supply / drive + delays + taus * c / conductance
}

/// The step is a fiftieth of the column's fastest 20 % to 80 % time in the model's [Ramp]; each
/// edge's window is the slowest load's settling time, at least 10 ns. Without a model that can
/// be read, the transistor side still runs, with a 100 ps edge of a 1 mA, 1 kohm driver.
pub fn schedule(model: Option<&Model>, column: usize, supply: f64, loads: &[&Load]) -> Schedule {
    let fastest = model.map_or(100e-12, |model| model.ramp_rise[column].dt.min(model.ramp_fall[column].dt));
    let drive = model.map_or(1e-3, |model| model.pulldown.at(column, supply).abs().max(1e-4));
    let r_linear = model.map_or(1e3, |model| linear_resistance(model, column));
    let slowest = loads.iter().map(|load| settle(load, supply, drive, r_linear)).fold(0.0, f64::max);
    let mut plan = Schedule::pattern(fastest / 50.0, slowest.max(10e-9), model.is_none_or(|model| !model.waveforms.is_empty()));
    plan.fine = loads.iter().map(|load| edge_span(load, supply, drive, r_linear)).fold(0.0, f64::max).min(plan.half);
    plan
}

/// Time constants that the fine step covers after each edge: e^-3 leaves 5 % of the swing, past
/// the 80 % crossing of every load.
pub const FINE_TAUS: f64 = 3.0;

/// How long an edge needs the fine step: as `settle`, with FINE_TAUS time constants.
pub fn edge_span(load: &Load, supply: f64, drive: f64, r_linear: f64) -> f64 {
    span(load, supply, drive, r_linear, FINE_TAUS)
}

impl Schedule {
    /// A rising data edge at EDGE_AT and a falling one `half` later, each owning the window until
    /// the next, with the transient stepped at most `step`.
    pub fn pattern(step: f64, half: f64, edges_wanted: bool) -> Schedule {
        let (first_edge, edge) = (simulate::EDGE_AT, simulate::EDGE);
        let stop = first_edge + 2.0 * half;
        Schedule {
            step,
            max_step: step,
            fine: half,
            stop,
            first_edge,
            half,
            edges_wanted,
            edges: vec![
                Edge { input_at: first_edge + edge / 2.0, window_end: first_edge + half, rising: true },
                Edge { input_at: first_edge + half + edge / 2.0, window_end: stop, rising: false },
            ],
        }
    }
}

/// Breakpoints of the fine part of each edge's window fall this many steps apart. ngspice takes
/// about five steps between two breakpoints, each twice the one before, so the points over an
/// edge's window are about as many as with the step as largest step.
pub const GRID_STEPS: f64 = 5.0;

impl Schedule {
    /// The same pattern with each edge at least `half_period` after the one before it, and with
    /// steps up to `max_step` once an edge's own window has passed.
    pub fn spaced(self, half_period: f64, max_step: Option<f64>) -> Schedule {
        if half_period <= self.half && max_step.is_none() {
            return self;
        }
        let mut plan = Schedule::pattern(self.step, self.half.max(half_period), self.edges_wanted);
        plan.fine = self.fine;
        plan.max_step = max_step.unwrap_or(self.step).max(self.step);
        plan
    }

    /// A source whose breakpoints hold the step near `step` over each edge's window where the
    /// transient may step up to `max_step`: ngspice sets no breakpoints for the pwl() of a
    /// B source, so the playback's switching tables would otherwise be stepped over.
    pub fn grid(&self) -> String {
        if self.max_step <= self.step {
            return String::new();
        }
        let spacing = GRID_STEPS * self.step;
        let mut corners = Vec::new();
        for edge in &self.edges {
            let start = edge.input_at - simulate::EDGE;
            let count = (self.fine / spacing).ceil() as usize;
            corners.extend((0..=count).map(|index| start + index as f64 * spacing));
        }
        let pairs: Vec<String> = corners.iter().map(|time| format!("{time:.6e} 0")).collect();
        let lines: Vec<String> = pairs.chunks(8).map(|chunk| format!("+ {}", chunk.join(" "))).collect();
        format!("* breakpoints over each edge's window\nvgrid grid 0 pwl(\n{}\n+ )\nrgrid grid 0 1", lines.join("\n"))
    }
}

/// How far the pad moves over the last tenth of an edge's window, as a share of the edge's swing.
pub fn unsettled_pct(trace: &Trace, edge: &Edge, half: f64) -> f64 {
    let start = trace.at(edge.input_at - 0.1e-9);
    let end = trace.at(edge.window_end);
    let swing = (end - start).abs().max(1e-6);
    100.0 * (end - trace.at(edge.window_end - 0.1 * half)).abs() / swing
}

/// Fails when the transistor pad has not settled at the end of an edge's window, naming the
/// load and edge that moved most.
pub fn check_settled(load: &str, trace: &Trace, plan: &Schedule) -> Result<()> {
    let moved: Vec<f64> = plan.edges.iter().map(|edge| unsettled_pct(trace, edge, plan.half)).collect();
    if let Some((index, value)) = worst(&moved) {
        if !(value <= SETTLED_LIMIT_PCT) {
            let direction = if plan.edges[index].rising { "rising" } else { "falling" };
            bail!(
                "load {load}, {direction} edge: the pad still moves {value:.3} % of its swing over the last tenth of its {:.1} ns window (limit {SETTLED_LIMIT_PCT} %)",
                plan.half * 1e9
            );
        }
    }
    Ok(())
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

/// The voltages that a tran deck writes for a load: its pad, and the far end of its line.
fn probes(load: &Load, node: &str) -> Vec<String> {
    let mut found = vec![format!("v({node})")];
    if load.line.is_some() {
        found.push(format!("v({}_far)", load.name));
    }
    found
}

/// The pad's inner nodes on a load's own pad instance, quoted for names such as pu_h_n<3>.
fn gate_probes(pad: &Pad, load: &Load) -> Vec<String> {
    pad.verify.probes.iter().map(|probe| format!("v(\"xdut_{}.{}\")", load.name, probe.to_ascii_lowercase())).collect()
}

/// Names of a load's probes in the report.
fn probe_names(load: &Load) -> Vec<String> {
    let mut found = vec![load.name.clone()];
    if load.line.is_some() {
        found.push(format!("{} far end", load.name));
    }
    found
}

/// The transistor side's deck, with the nodesets of the driver state it starts from where the
/// column has them: the quick bench starts with the driver off, the tran bench with it low.
pub fn pad_deck(pad: &Pad, bench: Bench, corner: &Corner, source: &Source, plan: &Schedule, loads: &[&Load], points: &spice::nodeset::Points, state: Option<State>) -> Result<String> {
    use spice::nodeset::for_state;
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
        Bench::Quick => spice::render(
            PAD_DECK,
            context! {
                ..common,
                ..context! { dut => spice::instance(pad, "dut", "pad", "data", "enable"), nodesets => for_state(points, &corner.column, state.unwrap_or(State::Off), "xdut"), state => state_name(state.unwrap_or(State::Off)) },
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
                        probes => probes(load, &node).join(" "),
                        gates => gate_probes(pad, load).join(" "),
                        nodesets => for_state(points, &corner.column, State::Low, &format!("xdut_{}", load.name)),
                    }
                })
                .collect();
            spice::render(TRAN_PAD_DECK, context! { ..common, ..context! { loads => rows, gates => !pad.verify.probes.is_empty() } })
        }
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
                    context! {
                        name => load.name.clone(), node => node.clone(),
                        lines => load_lines(load, &node, &load.name, corner.pad_supply),
                        probes => probes(load, &node).join(" "),
                    }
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
        let corner = pad.corner(column)?;
        let groups: Vec<(Vec<&Load>, PathBuf)> = match bench {
            Bench::Quick => vec![(vec![quick_load(pad)?], folder_of(column))],
            Bench::Tran => bench_loads(pad, bench)?.into_iter().map(|load| (vec![load], folder_of(column).join(&load.name))).collect(),
        };
        for (loads, folder) in groups {
            let mut plan = schedule(entry, column_index(column), corner.pad_supply, &loads).spaced(pad.verify.half_period, pad.verify.max_step);
            plan.edges_wanted = bench == Bench::Tran || entry.is_some_and(|model| !model.waveforms.is_empty());
            found.push(Unit { column: column.clone(), loads, plan, folder });
        }
    }
    Ok(found)
}

/// The model's own fixtures as loads of one column, each with its rising and falling waveform.
fn fixture_loads<'a>(model: &'a Model, column: usize) -> Vec<(Load, &'a Waveform, &'a Waveform)> {
    let supply = model.voltage_range[column];
    let same = |a: &Waveform, b: &Waveform| (a.r_fixture - b.r_fixture).abs() < 1e-9 && (a.v_fixture[column] - b.v_fixture[column]).abs() < 1e-9 && (a.c_fixture - b.c_fixture).abs() < 1e-18;
    let mut found = Vec::new();
    for rise in model.waveforms.iter().filter(|wave| wave.rising) {
        let Some(fall) = model.waveforms.iter().find(|wave| !wave.rising && same(wave, rise)) else { continue };
        let load = Load {
            name: format!("fixture{}", found.len()),
            r_series: 0.0,
            line: None,
            c: rise.c_fixture,
            r: Some(rise.r_fixture),
            v_share: rise.v_fixture[column] / supply,
            quick: false,
        };
        found.push((load, rise, fall));
    }
    found
}

/// The transistor pad's waveform into a fixture, from the model's tables, placed on a pattern
/// of a rising and a falling edge.
fn table_trace(rise: &Waveform, fall: &Waveform, column: usize, plan: &Schedule) -> Trace {
    let mut points = vec![(0.0, rise.volts[column][0])];
    for (offset, wave) in [(plan.first_edge, rise), (plan.first_edge + plan.half, fall)] {
        for (time, volts) in wave.times.iter().zip(&wave.volts[column]) {
            if offset + time > points.last().unwrap().0 {
                points.push((offset + time, *volts));
            }
        }
    }
    points.push((plan.stop.max(points.last().unwrap().0 + 1e-12), *fall.volts[column].last().unwrap()));
    Trace { times: points.iter().map(|point| point.0).collect(), volts: points.iter().map(|point| point.1).collect() }
}

/// What a playback job stands for.
enum Side {
    Whole(usize),
    TwoWaveform(usize),
    Fixtures(usize),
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
    cached: bool,
) -> Result<Vec<Outcome>> {
    let (_, most) = pad.supply_span();
    let (start, stop) = quick_range(pad);
    // a model that can't be read or breaks a rule gives no playback; the transistor side still
    // runs, and every figure is a miss
    let model = read_model(ibs);
    let entry = model.as_ref().ok().map(|file| &file.models[0]);
    if bench == Bench::Tran && entry.is_some_and(|model| model.waveforms.is_empty()) {
        bail!("{} has no waveforms for the tran bench; verify the candidate model with --ibs", ibs.display());
    }
    let units = units(pad, bench, entry, columns, folder_of)?;
    let label = |unit: &Unit, side: &str| match bench {
        Bench::Quick => format!("{} {} quick {side}", pad.name, unit.column),
        Bench::Tran => format!("{} {} tran {} {side}", pad.name, unit.column, unit.loads[0].name),
    };

    // transistor side, from nodesets where the column asks for them
    let points = spice::nodeset::operating_points(
        pad,
        columns,
        &|corner| spice::preamble(pad, corner, &source_of(&corner.column)),
        &spice::instance(pad, "dut", "pad", "data", "enable"),
        &|column| folder_of(column).join("operating_point"),
        &environment,
        cached.then(|| PathBuf::from("build/cache")),
        workers,
        "verify",
    )
    .context("transistor side failed")?;
    // the quick bench's transistor side runs as three jobs, one for each driver state, so that
    // each starts from its own state's nodesets
    let mut jobs = Vec::new();
    for unit in &units {
        let corner = pad.corner(&unit.column)?;
        for state in transistor_states(bench) {
            jobs.push(Job {
                label: label(unit, &format!("transistor{}", state.map(|state| format!(" driver {}", state_name(state))).unwrap_or_default())),
                folder: transistor_folder(&unit.folder, state),
                deck: pad_deck(pad, bench, corner, &source_of(&unit.column), &unit.plan, &unit.loads, &points, state)?,
                environment: environment.clone(),
                files: vec![],
                cache: cached.then(|| PathBuf::from("build/cache")),
            });
        }
    }

    // playback side: each column's subcircuits, then a run for each unit, for the tran bench the
    // two-waveform playback of each unit too and the playback into the model's own fixtures
    let mut problems: std::collections::BTreeMap<String, String> = std::collections::BTreeMap::new();
    let mut sides = Vec::new();
    let mut fixture_plans = std::collections::BTreeMap::new();
    if let Ok(file) = &model {
        let entry = &file.models[0];
        for column in columns {
            let corner = pad.corner(column)?;
            let index = column_index(column);
            let folder = folder_of(column);
            std::fs::create_dir_all(&folder)?;
            let name = playback::subckt_name(entry, index);
            let write = |stem: &str, nodes: &[f64]| -> Result<Played> {
                let path = folder.join(format!("{stem}.sp"));
                std::fs::write(&path, playback::subckt(file, entry, index, nodes, stem))?;
                Ok(Played { path: path.canonicalize()?, name: stem.to_string(), nodes: nodes.len() })
            };
            let nodes = playback::leftover_nodes(entry, index);
            let whole = write(&name, &nodes)?;
            let two = write(&format!("{name}_two"), &[])?;

            // each edge's solve, once for the column
            let solved = (|| -> Result<_> {
                if !entry.waveforms.is_empty() {
                    let whole = (playback::switching(entry, index, true)?, playback::switching(entry, index, false)?);
                    let pair = (
                        playback::switching_of(entry, &playback::first_two(entry, true), index, &[])?,
                        playback::switching_of(entry, &playback::first_two(entry, false), index, &[])?,
                    );
                    Ok(Some((whole, pair)))
                } else {
                    Ok(None)
                }
            })();
            let solved = match solved {
                Ok(solved) => solved,
                Err(error) => {
                    problems.insert(column.clone(), format!("{error:#}"));
                    continue;
                }
            };
            let sources = |plan: &Schedule, two_only: bool| -> Vec<(String, String)> {
                let pattern: Vec<(f64, bool)> = vec![(plan.first_edge, true), (plan.first_edge + plan.half, false)];
                match (&solved, plan.edges_wanted) {
                    (Some((whole, pair)), true) => {
                        let (rise, fall) = if two_only { pair } else { whole };
                        playback::pattern_sources(rise, fall, &pattern, plan.stop)
                    }
                    _ => {
                        let mut quiet = vec![("ku".to_string(), "pwl(0 0 1 0)".to_string()), ("kd".to_string(), "pwl(0 0 1 0)".to_string())];
                        quiet.extend((0..if two_only { 0 } else { nodes.len() }).map(|node| (format!("l{node}"), "pwl(0 0 1 0)".to_string())));
                        quiet
                    }
                }
            };
            for (number, unit) in units.iter().enumerate().filter(|(_, unit)| &unit.column == column) {
                jobs.push(Job {
                    label: label(unit, "playback"),
                    folder: unit.folder.join("play"),
                    deck: play_deck(pad, bench, corner, &whole, &sources(&unit.plan, false), &unit.plan, &unit.loads)?,
                    environment: vec![],
                    files: vec![],
                    cache: None,
                });
                sides.push(Side::Whole(number));
                if bench == Bench::Tran {
                    jobs.push(Job {
                        label: label(unit, "two-waveform playback"),
                        folder: unit.folder.join("play_two"),
                        deck: play_deck(pad, bench, corner, &two, &sources(&unit.plan, true), &unit.plan, &unit.loads)?,
                        environment: vec![],
                        files: vec![],
                        cache: None,
                    });
                    sides.push(Side::TwoWaveform(number));
                }
            }
            if bench == Bench::Tran {
                let fixtures = fixture_loads(entry, index);
                let loads: Vec<&Load> = fixtures.iter().map(|(load, _, _)| load).collect();
                let span = entry.waveforms.iter().map(|wave| wave.times[wave.times.len() - 1]).fold(0.0, f64::max);
                let base = schedule(Some(entry), index, corner.pad_supply, &loads);
                let mut plan = Schedule::pattern(base.step, base.half.max(span + 1e-9), base.edges_wanted);
                plan.fine = base.fine;
                let plan = plan.spaced(pad.verify.half_period, pad.verify.max_step);
                jobs.push(Job {
                    label: format!("{} {column} tran fixtures playback", pad.name),
                    folder: folder.join("fixtures"),
                    deck: play_deck(pad, bench, corner, &whole, &sources(&plan, false), &plan, &loads)?,
                    environment: vec![],
                    files: vec![],
                    cache: None,
                });
                sides.push(Side::Fixtures(index));
                fixture_plans.insert(index, plan);
            }
        }
    } else if let Err(error) = &model {
        for column in columns {
            problems.insert(column.clone(), format!("{error:#}"));
        }
    }

    let transistor_count = units.len() * transistor_states(bench).len();
    let results = spice::runner::run_each(jobs, workers, "verify");
    for result in &results[..transistor_count] {
        if let Err(error) = result {
            bail!("transistor side failed: {error:#}");
        }
    }

    // transistor traces and sweeps of each unit
    let trace_file = if bench == Bench::Quick { "edges.txt" } else { "loads.txt" };
    let probe_count = |unit: &Unit| if bench == Bench::Quick { 1 } else { unit.loads.iter().map(|load| probe_names(load).len()).sum() };
    let names_of = |unit: &Unit| -> Vec<String> { if bench == Bench::Quick { vec![unit.loads[0].name.clone()] } else { unit.loads.iter().flat_map(|load| probe_names(load)).collect() } };
    let mut transistor = Vec::new();
    let mut gates: std::collections::BTreeMap<String, Vec<GateRow>> = std::collections::BTreeMap::new();
    for unit in &units {
        let pad_folder = if bench == Bench::Quick { transistor_folder(&unit.folder, Some(State::Low)) } else { transistor_folder(&unit.folder, None) };
        let traces = if unit.plan.edges_wanted { read_traces(&pad_folder.join(trace_file), probe_count(unit), unit.plan.stop)? } else { Vec::new() };
        for (name, trace) in names_of(unit).iter().zip(&traces) {
            check_settled(name, trace, &unit.plan).with_context(|| format!("transistor side, column {}, {}", unit.column, pad_folder.display()))?;
        }
        let quick = if bench == Bench::Quick {
            let [off, low, high] = [State::Off, State::Low, State::High].map(|state| transistor_folder(&unit.folder, Some(state)));
            Some(read_quick_parts([&off, &low, &high], start, stop)?)
        } else {
            None
        };
        if bench == Bench::Tran && !pad.verify.probes.is_empty() {
            let count = unit.loads.len() * pad.verify.probes.len();
            let inner = read_traces(&pad_folder.join("gates.txt"), count, unit.plan.stop)?;
            let names = unit.loads.iter().flat_map(|load| pad.verify.probes.iter().map(move |probe| (load.name.clone(), probe.clone())));
            for ((load, node), trace) in names.zip(&inner) {
                let timing = [0, 1].map(|index| crate::timing::gate_timing(trace, &unit.plan.edges[index], unit.plan.half, 0.1e-9));
                gates.entry(unit.column.clone()).or_default().push(GateRow { load, node, timing });
            }
        }
        transistor.push((traces, quick));
    }

    // playback results, compared
    let mut whole: Vec<Option<std::result::Result<(Vec<LoadFigures>, Option<QuickRun>), String>>> = units.iter().map(|_| None).collect();
    let mut two: Vec<Vec<LoadFigures>> = units.iter().map(|_| Vec::new()).collect();
    let mut fixtures: std::collections::BTreeMap<usize, std::result::Result<Vec<LoadFigures>, String>> = std::collections::BTreeMap::new();
    for (side, result) in sides.iter().zip(&results[transistor_count..]) {
        match *side {
            Side::Whole(number) | Side::TwoWaveform(number) => {
                let unit = &units[number];
                let folder = unit.folder.join(if matches!(side, Side::Whole(_)) { "play" } else { "play_two" });
                let compared = result.as_ref().map_err(|error| format!("{error:#}")).and_then(|_| {
                    (|| -> Result<_> {
                        let traces = if unit.plan.edges_wanted { read_traces(&folder.join(trace_file), probe_count(unit), unit.plan.stop)? } else { Vec::new() };
                        let figures: Vec<LoadFigures> =
                            names_of(unit).iter().zip(transistor[number].0.iter().zip(&traces)).map(|(name, (t, p))| load_figures(name, t, p, &unit.plan)).collect();
                        let quick = if bench == Bench::Quick && matches!(side, Side::Whole(_)) { Some(read_quick(&folder, start, stop)?) } else { None };
                        Ok((figures, quick))
                    })()
                    .map_err(|error| format!("{error:#}"))
                });
                match side {
                    Side::Whole(_) => whole[number] = Some(compared),
                    _ => {
                        if let Ok((figures, _)) = compared {
                            two[number] = figures;
                        }
                    }
                }
            }
            Side::Fixtures(index) => {
                let plan = &fixture_plans[&index];
                let file = model.as_ref().unwrap();
                let found = fixture_loads(&file.models[0], index);
                let folder = folder_of(COLUMNS[index]).join("fixtures");
                let compared = result.as_ref().map_err(|error| format!("{error:#}")).and_then(|_| {
                    read_traces(&folder.join("loads.txt"), found.len(), plan.stop)
                        .map(|traces| {
                            found
                                .iter()
                                .zip(&traces)
                                .map(|((load, rise, fall), played)| {
                                    let name = format!("{} ({} ohm to {:.4} V)", load.name, rise.r_fixture, rise.v_fixture[index]);
                                    load_figures(&name, &table_trace(rise, fall, index, plan), played, plan)
                                })
                                .collect()
                        })
                        .map_err(|error| format!("{error:#}"))
                });
                fixtures.insert(index, compared);
            }
        }
    }

    // figures of each column; a playback that failed on any of its runs makes every figure a miss
    let mut outcomes = Vec::new();
    for column in columns {
        let corner = pad.corner(column)?;
        let index = column_index(column);
        let edges_wanted = units.iter().any(|unit| &unit.column == column && unit.plan.edges_wanted);
        // without a readable model its waveforms are unknown, so the quick bench names theirs too
        let names = figure_names(bench, edges_wanted || entry.is_none());
        let mine: Vec<usize> = (0..units.len()).filter(|&number| &units[number].column == column).collect();
        let mut problem = problems.get(column).cloned();
        for &number in &mine {
            match &whole[number] {
                Some(Ok(_)) => {}
                Some(Err(error)) => problem = problem.or(Some(error.clone())),
                None => problem = problem.or(Some("no playback ran".into())),
            }
        }
        if let Some(Err(error)) = fixtures.get(&index) {
            problem = problem.or(Some(format!("fixtures: {error}")));
        }
        let outcome = match problem {
            None => {
                let mut per_load: Vec<LoadFigures> = Vec::new();
                let mut figures = Vec::new();
                for &number in &mine {
                    let (loads, quick) = whole[number].as_ref().unwrap().as_ref().unwrap();
                    per_load.extend(loads.iter().cloned());
                    if let (Some(playback), Some(transistor)) = (quick, &transistor[number].1) {
                        figures.extend(quick_figures(corner, most, transistor, playback));
                    }
                }
                let own: Vec<LoadFigures> = fixtures.get(&index).and_then(|found| found.as_ref().ok()).cloned().unwrap_or_default();
                if bench == Bench::Quick && edges_wanted {
                    let model = entry.unwrap();
                    let load_level = per_load.iter().map(|f| f.level_pct).fold(0.0, f64::max);
                    let table_level = model.waveforms.iter().map(|wave| model.level_error_pct(wave, index)).fold(0.0, f64::max);
                    let (value, at) = if load_level >= table_level {
                        (load_level, format!("load {}, before and after each edge", per_load[0].load))
                    } else {
                        (table_level, "a waveform's end against the DC level of the I-V tables".to_string())
                    };
                    figures.push(Figure { name: "level_err_pct", value, at });
                    figures.push(edge_worst("delay_err_pct", &per_load, |e| e.delay_pct, "input to pad mid level")?);
                } else if bench == Bench::Tran {
                    let every: Vec<LoadFigures> = per_load.iter().chain(&own).cloned().collect();
                    figures.push(edge_worst("delay_err_pct", &every, |e| e.delay_pct, "input to pad mid level")?);
                    figures.push(edge_worst("edge_err_pct", &every, |e| e.transition_pct, "20 % to 80 % at the pad")?);
                }
                let two_waveform = mine.iter().flat_map(|&number| two[number].iter().cloned()).collect();
                Outcome { column: column.clone(), figures, loads: per_load, fixtures: own, two_waveform, gates: gates.remove(column).unwrap_or_default() }
            }
            Some(problem) => {
                eprintln!("verify: column {column}: the playback gave nothing to compare ({problem}); every figure is a miss");
                Outcome {
                    column: column.clone(),
                    figures: names.iter().map(|name| Figure { name, value: MISS, at: "no playback".into() }).collect(),
                    loads: Vec::new(),
                    fixtures: Vec::new(),
                    two_waveform: Vec::new(),
                    gates: gates.remove(column).unwrap_or_default(),
                }
            }
        };
        outcomes.push(outcome);
    }
    Ok(outcomes)
}

fn edge_rows(text: &mut String, column: &str, loads: &[LoadFigures]) {
    for load in loads {
        for (index, edge) in load.edges.iter().enumerate() {
            if let Some(edge) = edge {
                let _ = writeln!(
                    text,
                    "| {column} | {} | {} | {:.1} | {:.1} | {:.1} | {:.1} | {:.3} | {:.3} | {:.3} |",
                    load.load,
                    if index == 0 { "rising" } else { "falling" },
                    edge.transistor_delay * 1e12,
                    edge.playback_delay * 1e12,
                    edge.transistor_transition * 1e12,
                    edge.playback_transition * 1e12,
                    edge.delay_pct,
                    edge.transition_pct,
                    edge.voltage_pct
                );
            }
        }
    }
}

const EDGE_HEADER: &str = "| Column | Load | Edge | Delay transistor (ps) | Delay playback (ps) | 20-80 % transistor (ps) | 20-80 % playback (ps) | Delay error (%) | 20-80 % error (%) | Largest voltage error (% of swing) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |";

pub fn report(pad: &Pad, bench: Bench, outcomes: &[Outcome], command: &str) -> String {
    let mut text = format!("# {} {} bench\n\nMade by `{command}`.\n\n| Column | Figure | Value | Worst at |\n| --- | --- | --- | --- |\n", pad.cell, bench.name());
    for outcome in outcomes {
        for figure in &outcome.figures {
            let _ = writeln!(text, "| {} | {} | {:.3} | {} |", outcome.column, figure.name, figure.value, figure.at);
        }
    }
    let _ = writeln!(text, "\n{EDGE_HEADER}");
    for outcome in outcomes {
        edge_rows(&mut text, &outcome.column, &outcome.loads);
    }
    if outcomes.iter().any(|outcome| !outcome.fixtures.is_empty()) {
        let _ = writeln!(text, "\nPlayback into the model's own fixtures, against its waveform tables (in delay_err_pct and edge_err_pct):\n\n{EDGE_HEADER}");
        for outcome in outcomes {
            edge_rows(&mut text, &outcome.column, &outcome.fixtures);
        }
    }
    if outcomes.iter().any(|outcome| !outcome.two_waveform.is_empty()) {
        let _ = writeln!(text, "\nPlayback of only the first two waveforms of each edge, as a simulator that reads two gets it (reported, not judged):\n\n{EDGE_HEADER}");
        for outcome in outcomes {
            edge_rows(&mut text, &outcome.column, &outcome.two_waveform);
        }
        let _ = writeln!(text, "\n| Column | Two-waveform delay error, worst (%) | Two-waveform 20-80 % error, worst (%) |\n| --- | --- | --- |");
        for outcome in outcomes.iter().filter(|outcome| !outcome.two_waveform.is_empty()) {
            let worst = |pick: fn(&EdgeFigures) -> f64| outcome.two_waveform.iter().flat_map(|load| load.edges.iter().flatten().map(pick)).fold(0.0, f64::max);
            let _ = writeln!(text, "| {} | {:.3} | {:.3} |", outcome.column, worst(|e| e.delay_pct), worst(|e| e.transition_pct));
        }
    }
    if outcomes.iter().any(|outcome| !outcome.gates.is_empty()) {
        let _ = writeln!(
            text,
            "\nInner nodes of the transistor pad, from the input's 50 % time (settled: last time outside {} % of the node's swing around its final value):\n\n| Column | Load | Node | Edge | From (V) | To (V) | Mid level at (ns) | Settled at (ns) | Move over the last tenth (% of swing) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
            crate::timing::GATE_BAND_PCT
        );
        let shown = |value: Option<f64>| value.map_or("no swing".to_string(), |time| format!("{:.3}", time * 1e9));
        for outcome in outcomes {
            for row in &outcome.gates {
                for (index, timing) in row.timing.iter().enumerate() {
                    let _ = writeln!(
                        text,
                        "| {} | {} | {} | {} | {:.3} | {:.3} | {} | {} | {:.3} |",
                        outcome.column,
                        row.load,
                        row.node,
                        if index == 0 { "rising" } else { "falling" },
                        timing.start,
                        timing.end,
                        shown(timing.crossing),
                        shown(timing.settled),
                        timing.moved_pct
                    );
                }
            }
        }
    }
    let _ = writeln!(text, "\n| Column | Load | Duty cycle transistor (%) | Duty cycle playback (%) | Level error before and after each edge (% of swing) |\n| --- | --- | --- | --- | --- |");
    for outcome in outcomes {
        for load in &outcome.loads {
            let _ = writeln!(text, "| {} | {} | {:.3} | {:.3} | {:.3} |", outcome.column, load.load, 100.0 * load.duty_transistor, 100.0 * load.duty_playback, load.level_pct);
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
        Corner { column: "typ".into(), process: "tt".into(), res: "typ".into(), pad_supply: 1.0, core_supply: 1.0, temp: 25.0, nodeset: false }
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

    fn log_of(values: &[f64]) -> String {
        values.iter().enumerate().map(|(index, value)| format!("cpad_{index} = {value:e}\n")).collect()
    }

    #[test]
    fn pad_capacitance_above_zero() {
        println!("quick bench: a pad capacitance at or below zero, or a missing one, fails; positive ones pass");
        let good = vec![0.2e-12; AC_POINTS];
        assert_eq!(pad_capacitances(&log_of(&good), "log").unwrap(), good);
        for bad in [0.0, -0.1e-12] {
            let mut values = good.clone();
            values[4] = bad;
            let error = pad_capacitances(&log_of(&values), "log").unwrap_err().to_string();
            println!("  {bad:e} F: {error}");
            assert!(error.contains("cpad_4"), "{error}");
        }
        assert!(pad_capacitances(&log_of(&good[..AC_POINTS - 1]), "log").is_err());
    }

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

    fn driver(pulldown_ohms: f64, pullup_ohms: f64) -> Model {
        let volts = vec![-1.0, 0.0, 1.0, 4.0];
        let table = |ohms: f64, sign: f64| crate::ibis::IvTable { volts: volts.clone(), amps: [0, 1, 2].map(|_| volts.iter().map(|v| sign * v / ohms).collect()) };
        let zero = crate::ibis::IvTable { volts: volts.clone(), amps: [0, 1, 2].map(|_| vec![0.0; 4]) };
        let ramp = crate::ibis::Ramp { dv: 1.0, dt: 100e-12 };
        Model {
            name: "driver".into(),
            model_type: "I/O".into(),
            polarity: "Non-Inverting".into(),
            enable: "Active-High".into(),
            c_comp: [0.1e-12; 3],
            c_comp_parts: None,
            temperature_range: [25.0; 3],
            voltage_range: [3.3; 3],
            pulldown: table(pulldown_ohms, 1.0),
            pullup: table(pullup_ohms, -1.0),
            gnd_clamp: zero.clone(),
            power_clamp: zero,
            ramp_rise: [ramp; 3],
            ramp_fall: [ramp; 3],
            r_load: 50.0,
            waveforms: Vec::new(),
        }
    }

    fn verify_load(r_series: f64, line: Option<(f64, f64)>, c: f64, r: Option<f64>) -> Load {
        Load { name: "load".into(), r_series, line, c, r, v_share: 0.5, quick: false }
    }

    #[test]
    fn settling_time_by_hand() {
        println!("schedule: the weaker driver branch's resistance in either order, and settling times of a capacitor, a line and a resistor against the rule written out term by term");
        for (pulldown, pullup) in [(200.0, 150.0), (150.0, 200.0)] {
            let found = linear_resistance(&driver(pulldown, pullup), 0);
            println!("  pulldown {pulldown} ohm, pullup {pullup} ohm: {found:.3} ohm");
            assert!((found - 200.0).abs() < 1e-9);
        }

        // 3 ns, charge at 4 mA, nine time constants of the load against the driver
        let cases = [
            ("10 pF", verify_load(0.0, None, 10e-12, None), 3e-9 + 10e-12 * 3.3 / 4e-3 + 9.0 * 10e-12 * 200.0),
            ("33 ohm, 50 ohm 1 ns line, 2 pF", verify_load(33.0, Some((50.0, 1e-9)), 2e-12, None), 3e-9 + 22e-12 * 3.3 / 4e-3 + 2e-9 + 9.0 * 22e-12 * 233.0),
            ("75 ohm and 1 pF", verify_load(0.0, None, 1e-12, Some(75.0)), 3e-9 + 1e-12 * 3.3 / 4e-3 + 9.0 * 1e-12 / (1.0 / 200.0 + 1.0 / 75.0)),
        ];
        for (what, load, hand) in cases {
            let found = settle(&load, 3.3, 4e-3, 200.0);
            println!("  {what}: {:.4} ns, hand {:.4} ns", found * 1e9, hand * 1e9);
            assert!((found - hand).abs() < 1e-15);
        }

        // the fine step's span: three time constants in place of nine
        let ten = verify_load(0.0, None, 10e-12, None);
        let hand = 3e-9 + 10e-12 * 3.3 / 4e-3 + 3.0 * 10e-12 * 200.0;
        assert!((edge_span(&ten, 3.3, 4e-3, 200.0) - hand).abs() < 1e-15);

        // the window is the slowest load's, and at least 10 ns
        let model = driver(825.0, 200.0);
        let (slow, fast) = (verify_load(0.0, None, 10e-12, None), verify_load(0.0, None, 0.0, Some(75.0)));
        let drive = 3.3 / 825.0;
        let hand = 3e-9 + 10e-12 * 3.3 / drive + 9.0 * 10e-12 * 825.0;
        for loads in [[&slow, &fast], [&fast, &slow]] {
            assert!((schedule(Some(&model), 0, 3.3, &loads).half - hand).abs() < 1e-15);
        }
        assert_eq!(schedule(Some(&model), 0, 3.3, &[&fast]).half, 10e-9);
        assert!((schedule(Some(&model), 0, 3.3, &[&fast]).step - 2e-12).abs() < 1e-18);
    }

    #[test]
    fn swing_mean_is_trapezoid() {
        println!("mean over the swing by the trapezoid rule");
        assert!((swing_mean(&[1.0, 2.0, 3.0]) - 2.0).abs() < 1e-12);
        assert!((swing_mean(&[3.0, 1.0, 1.0, 3.0]) - 5.0 / 3.0).abs() < 1e-12);
    }

    #[test]
    fn spaced_pattern_and_its_grid() {
        println!("schedule: a 150 ns spacing keeps the step over each edge's own window by breakpoints, and none without it");
        let base = Schedule::pattern(20e-12, 12e-9, true);
        assert!(base.clone().spaced(0.0, None).grid().is_empty());
        assert_eq!(base.clone().spaced(10e-9, None).half, 12e-9);
        let plan = base.spaced(150e-9, Some(1e-9));
        assert_eq!((plan.half, plan.fine, plan.max_step), (150e-9, 12e-9, 1e-9));
        assert!((plan.stop - (1e-9 + 300e-9)).abs() < 1e-18);
        let grid = plan.grid();
        let times: Vec<f64> = grid.split_whitespace().filter_map(|word| word.parse::<f64>().ok()).filter(|value| *value > 0.0 && *value != 1.0).collect();
        let spacing = GRID_STEPS * 20e-12;
        let per_edge = (12e-9 / spacing).ceil() as usize + 1;
        assert_eq!(times.len(), 2 * per_edge, "{grid}");
        assert!((times[0] - (plan.edges[0].input_at - simulate::EDGE)).abs() < 1e-15);
        assert!((times[per_edge] - (plan.edges[1].input_at - simulate::EDGE)).abs() < 1e-15);
        assert!(times.windows(2).all(|pair| pair[1] > pair[0]));
        assert!(times[per_edge - 1] >= plan.edges[0].input_at - simulate::EDGE + 12e-9 - 1e-15);
    }
}
