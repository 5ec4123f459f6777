// Tran bench schedule study

use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use wedge_ibis::pad::{Pad, COLUMNS};
use wedge_ibis::spice::runner::run_each;
use wedge_ibis::spice::Job;
use wedge_ibis::spice::Source;
use wedge_ibis::timing::compare_edge;
use wedge_ibis::verify::{bench_schedule, pad_deck, read_traces, Bench, Schedule};

const USAGE: &str = "usage: schedule_study PAD.toml [--jobs N] [--build DIR]";

/// The bench's own schedule, half its step, and twice its time between edges.
const VARIANTS: [(&str, f64, f64); 3] = [("bench", 1.0, 1.0), ("half step", 0.5, 1.0), ("twice the time between edges", 1.0, 2.0)];

/// The bench's schedule with its step and its time between edges scaled. Where the bench steps
/// coarser once an edge's window has passed ([verify] max_step), the variant does too.
fn variant(base: &Schedule, step: f64, stretch: f64) -> Schedule {
    let mut plan = Schedule::pattern(base.step * step, base.half * stretch, true);
    plan.fine = base.fine;
    plan.max_step = if base.max_step > base.step { base.max_step } else { plan.step };
    plan
}

fn main() -> Result<()> {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let (mut jobs_wanted, mut build) = (wedge_ibis::spice::runner::default_workers(), PathBuf::from("build"));
    let mut files = Vec::new();
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--jobs" => jobs_wanted = words.next().context(USAGE)?.parse().context("--jobs needs a count")?,
            "--build" => build = PathBuf::from(words.next().context(USAGE)?),
            other => files.push(other.to_string()),
        }
    }
    let [pad_file] = files.as_slice() else { bail!(USAGE) };
    let pad = Pad::load(Path::new(pad_file))?;
    let folder = build.join("runs").join(&pad.name).join("schedule_study");

    // transistor runs of every load and column under each schedule
    let mut jobs = Vec::new();
    let mut runs = Vec::new();
    for column in COLUMNS {
        let corner = pad.corner(column)?;
        let netlist = pad.kit.column_netlist(&pad.netlist, &pad.cell, corner, &build)?;
        for load in &pad.verify_loads {
            let base = bench_schedule(&pad, Bench::Tran, None, column, &[load])?;
            for (slot, (name, step, stretch)) in VARIANTS.iter().enumerate() {
                let plan = variant(&base, *step, *stretch);
                let run = folder.join(column).join(&load.name).join(slot.to_string());
                jobs.push(Job {
                    label: format!("{} {column} {} {name}", pad.name, load.name),
                    folder: run.clone(),
                    deck: pad_deck(&pad, Bench::Tran, corner, &Source::Own { netlist: netlist.clone() }, &plan, &[load], &Default::default(), None)?,
                    environment: pad.kit.environment()?,
                    files: vec![],
                    cache: None,
                });
                runs.push((column, load.name.clone(), slot, plan, run));
            }
        }
    }
    for result in run_each(jobs, jobs_wanted, "study") {
        result?;
    }

    // delay and 20 % to 80 % time of each edge, and their largest move from the bench's own
    let mut text = format!(
        "# {} tran bench schedule study\n\nMade by `cargo run --release --example schedule_study -- {pad_file}`. Transistor pad only.\n\n| Column | Load | Edge | Time between edges (ns) | Step (ps) | Delay (ps) | 20-80 % (ps) | Half step: delay, 20-80 % move (%) | Twice the time between edges: delay, 20-80 % move (%) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n",
        pad.cell
    );
    let mut worst: f64 = 0.0;
    for chunk in runs.chunks(VARIANTS.len()) {
        let (column, load, _, plan, _) = &chunk[0];
        let line = pad.verify_loads.iter().any(|known| &known.name == load && known.line.is_some());
        let probes: &[&str] = if line { &["", " far end"] } else { &[""] };
        // figures[variant][probe][edge]
        let figures: Vec<Vec<Vec<(f64, f64)>>> = chunk
            .iter()
            .map(|(_, _, _, plan, run)| -> Result<Vec<Vec<(f64, f64)>>> {
                let traces = read_traces(&run.join("loads.txt"), probes.len(), plan.stop)?;
                traces
                    .iter()
                    .map(|trace| {
                        plan.edges
                            .iter()
                            .map(|edge| compare_edge(trace, trace, edge, 0.1e-9).map(|found| (found.transistor_delay, found.transistor_transition)).context("the pad does not switch"))
                            .collect()
                    })
                    .collect()
            })
            .collect::<Result<_>>()?;
        for (probe, suffix) in probes.iter().enumerate() {
            for (edge, direction) in ["rising", "falling"].iter().enumerate() {
                let (delay, transition) = figures[0][probe][edge];
                let moved = |variant: usize| {
                    let (other_delay, other_transition) = figures[variant][probe][edge];
                    (100.0 * (other_delay - delay).abs() / delay, 100.0 * (other_transition - transition).abs() / transition)
                };
                let (step_move, window_move) = (moved(1), moved(2));
                worst = worst.max(step_move.0).max(step_move.1).max(window_move.0).max(window_move.1);
                let _ = writeln!(
                    text,
                    "| {column} | {load}{suffix} | {direction} | {:.2} | {:.3} | {:.1} | {:.1} | {:.4}, {:.4} | {:.4}, {:.4} |",
                    plan.half * 1e9,
                    plan.step * 1e12,
                    delay * 1e12,
                    transition * 1e12,
                    step_move.0,
                    step_move.1,
                    window_move.0,
                    window_move.1
                );
            }
        }
    }
    let _ = writeln!(text, "\nLargest move: {worst:.4} %.");
    let reports = build.join("reports");
    std::fs::create_dir_all(&reports)?;
    std::fs::write(reports.join(format!("{}.schedule_study.md", pad.name)), &text)?;
    print!("{text}");
    Ok(())
}
