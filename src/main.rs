// wedge-ibis command line

use anyhow::{Context, Result};
use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};
use wedge_ibis::pad::{Pad, COLUMNS};
use wedge_ibis::spice::{runner, Source};
use wedge_ibis::{extract, playback, simulate, verify};

/// IBIS 4.0 models of transistor-level I/O pads from ngspice runs
#[derive(Parser)]
#[command(name = "wedge-ibis", version, about, arg_required_else_help = true)]
struct Cli {
    #[command(subcommand)]
    command: Stage,
}

#[derive(Subcommand)]
enum Stage {
    /// List the jobs of a pad description: column, part and run folder
    Plan(PadArgs),
    /// Simulate, then extract: the whole model of a pad
    Build(BuildArgs),
    /// Run the characterisation decks of every column
    Simulate(BuildArgs),
    /// Extract the IBIS tables from the run folders and write the .ibs
    Extract(ExtractArgs),
    /// Translate an .ibs (or a pad description's written .ibs) into ngspice playback subcircuits
    Play(PadArgs),
    /// Play the model back against the transistor pad on one bench
    Verify(VerifyArgs),
}

#[derive(Args)]
struct PadArgs {
    /// pad description (PAD.toml); play also takes an .ibs
    input: PathBuf,
    /// build folder
    #[arg(long, default_value = "build")]
    build: PathBuf,
}

#[derive(Args)]
struct RunArgs {
    #[command(flatten)]
    common: PadArgs,
    /// ngspice workers, one thread each (default: the number of cores)
    #[arg(long, value_parser = clap::value_parser!(u16).range(1..))]
    jobs: Option<u16>,
}

/// Where the pad description leaves its waveforms out, the build simulates only the first two
/// fixtures, from which [Ramp] comes, and writes no candidate; --candidate runs every fixture and
/// writes build/candidates/PAD.ibs with every part.
#[derive(Args)]
struct BuildArgs {
    #[command(flatten)]
    run: RunArgs,
    /// simulate every fixture, also of waveforms that the pad leaves out, and write the candidate
    #[arg(long)]
    candidate: bool,
}

#[derive(Args)]
struct ExtractArgs {
    #[command(flatten)]
    common: PadArgs,
    /// read every fixture, also of waveforms that the pad leaves out, and write the candidate
    #[arg(long)]
    candidate: bool,
}

fn scope(candidate: bool) -> simulate::Scope {
    if candidate {
        simulate::Scope::Candidate
    } else {
        simulate::Scope::Written
    }
}

#[derive(Args)]
struct VerifyArgs {
    #[command(flatten)]
    run: RunArgs,
    /// the bench: quick or tran
    #[arg(long)]
    bench: String,
    /// the model to play back (default: the pad's written .ibs)
    #[arg(long)]
    ibs: Option<PathBuf>,
    /// one column only: typ, min or max
    #[arg(long)]
    column: Option<String>,
    /// run under signoff, at the corner that its variables give
    #[arg(long)]
    signoff: bool,
    /// the playback: nodes+gate (the written models' playback: leftover current on fixed node
    /// voltages and a gate state for each device), nodes, nodes+slope (a slope term), surface
    /// (through each fixture's own pad voltage) or surface+slope
    #[arg(long, default_value = "nodes+gate")]
    playback: String,
    /// keep the transistor results in build/cache and reuse them on a later run of the same decks
    #[arg(long)]
    reuse: bool,
}

struct Options {
    input: PathBuf,
    jobs: usize,
    build: PathBuf,
    bench: Option<String>,
    column: Option<String>,
    signoff: bool,
    ibs: Option<PathBuf>,
    method: playback::Method,
    reuse: bool,
}

impl Options {
    fn of(common: PadArgs, jobs: Option<u16>) -> Options {
        Options {
            input: common.input,
            jobs: jobs.map_or_else(runner::default_workers, usize::from),
            build: common.build,
            bench: None,
            column: None,
            signoff: false,
            ibs: None,
            method: playback::Method::DEFAULT,
            reuse: false,
        }
    }
}

fn run_verify(pad: &Pad, options: &Options) -> Result<()> {
    let bench = verify::Bench::parse(options.bench.as_deref().context("verify needs --bench quick or --bench tran")?)?;
    let ibs = options.ibs.clone().unwrap_or_else(|| extract::ibis_path(&options.build, pad));
    if options.signoff {
        let run = verify::signoff_run(pad)?;
        let (header, netlist) = (run.header.clone(), run.netlist.clone());
        let folder = run.folder.join(bench.name());
        let outcomes = verify::run(
            bench,
            pad,
            &ibs,
            &|_| folder.clone(),
            &[run.column.clone()],
            &|_| Source::Signoff { header: header.clone(), netlist: netlist.clone() },
            vec![],
            options.jobs,
            verify::Settings { cache: true, method: options.method },
        )?;
        let command = format!("wedge-ibis verify {} --bench {} --playback {} --signoff, signoff corner {}", pad.file.display(), bench.name(), options.method.name(), run.column);
        std::fs::write(run.folder.join(format!("{}.{}.md", pad.name, bench.name())), verify::report(pad, bench, &outcomes, &command))?;
        for figure in &outcomes[0].figures {
            eprintln!("verify: {} worst {}", figure.name, figure.at);
            println!("{} = {:.6}", figure.name, figure.value);
        }
        return Ok(());
    }
    let columns: Vec<String> = match &options.column {
        Some(column) => {
            pad.corner(column)?;
            vec![column.clone()]
        }
        None => COLUMNS.iter().map(|column| column.to_string()).collect(),
    };
    let build = options.build.clone();
    let name = pad.name.clone();
    let mut netlists = std::collections::BTreeMap::new();
    for column in &columns {
        netlists.insert(column.clone(), pad.kit.column_netlist(&pad.netlist, &pad.cell, pad.corner(column)?, &options.build)?);
    }
    let outcomes = verify::run(
        bench,
        pad,
        &ibs,
        &|column| build.join("runs").join(&name).join(column).join(bench.name()),
        &columns,
        &|column| Source::Own { netlist: netlists[column].clone() },
        pad.kit.environment()?,
        options.jobs,
        verify::Settings { cache: options.reuse, method: options.method },
    )?;
    let command = format!("wedge-ibis verify {} --bench {} --ibs {} --playback {}", pad.file.display(), bench.name(), ibs.display(), options.method.name());
    let text = verify::report(pad, bench, &outcomes, &command);
    let reports = options.build.join("reports");
    std::fs::create_dir_all(&reports)?;
    let kind = if options.ibs.is_some() { "given" } else { "written" };
    std::fs::write(reports.join(format!("{}.{}.{kind}.md", pad.name, bench.name())), &text)?;
    if outcomes.len() == 1 {
        for figure in &outcomes[0].figures {
            eprintln!("verify: {} worst {}", figure.name, figure.at);
            println!("{} = {:.6}", figure.name, figure.value);
        }
    } else {
        print!("{text}");
    }
    Ok(())
}

/// Runs a stage that writes the pad's models; where it fails, no model of the pad stays behind,
/// even one of an earlier build whose description no longer loads.
fn without_old_models(options: &Options, stage: impl FnOnce() -> Result<()>) -> Result<()> {
    let outcome = stage();
    if outcome.is_err() {
        if let Err(error) = extract::remove_models_of(&options.build, &options.input) {
            eprintln!("error: {error:#}");
        }
    }
    outcome
}

fn run(stage: Stage) -> Result<()> {
    let load = |path: &Path| Pad::load(path);
    match stage {
        Stage::Plan(common) => {
            let options = Options::of(common, None);
            let pad = load(&options.input)?;
            for corner in pad.corners.iter().filter(|corner| corner.nodeset) {
                println!("{} operating_point {}", corner.column, simulate::operating_point_folder(&options.build, &pad, &corner.column).display());
            }
            for part in simulate::PARTS_IN_ORDER {
                for corner in pad.corners.iter().filter(|_| part != simulate::Part::Parts || pad.structures.is_some()) {
                    println!("{} {} {}", corner.column, part.name(), simulate::part_folder(&options.build, &pad, &corner.column, part).display());
                }
            }
            Ok(())
        }
        Stage::Simulate(arguments) => {
            let scope = scope(arguments.candidate);
            let options = Options::of(arguments.run.common, arguments.run.jobs);
            simulate::simulate(&load(&options.input)?, &options.build, options.jobs, scope)
        }
        Stage::Extract(arguments) => {
            let scope = scope(arguments.candidate);
            let options = Options::of(arguments.common, None);
            without_old_models(&options, || extract::extract(&load(&options.input)?, &options.build, scope).map(|path| eprintln!("extract: wrote {}", path.display())))
        }
        Stage::Build(arguments) => {
            let scope = scope(arguments.candidate);
            let options = Options::of(arguments.run.common, arguments.run.jobs);
            without_old_models(&options, || {
                let pad = load(&options.input)?;
                extract::remove_models_of(&options.build, &options.input)?;
                simulate::simulate(&pad, &options.build, options.jobs, scope)?;
                let path = extract::extract(&pad, &options.build, scope)?;
                eprintln!("build: wrote {}", path.display());
                Ok(())
            })
        }
        Stage::Play(common) => {
            let options = Options::of(common, None);
            let ibs = if options.input.extension().is_some_and(|extension| extension == "toml") {
                extract::ibis_path(&options.build, &load(&options.input)?)
            } else {
                options.input.clone()
            };
            for path in playback::play(&ibs, &options.build, options.method)? {
                eprintln!("play: wrote {}", path.display());
            }
            Ok(())
        }
        Stage::Verify(arguments) => {
            let options = Options {
                bench: Some(arguments.bench),
                column: arguments.column,
                signoff: arguments.signoff,
                ibs: arguments.ibs,
                method: playback::Method::parse(&arguments.playback)?,
                reuse: arguments.reuse,
                ..Options::of(arguments.run.common, arguments.run.jobs)
            };
            run_verify(&load(&options.input)?, &options)
        }
    }
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = run(cli.command) {
        eprintln!("error: {error:#}");
        std::process::exit(1);
    }
}
