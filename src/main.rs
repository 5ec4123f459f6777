// wedge-ibis command line

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use wedge_ibis::pad::{Pad, COLUMNS};
use wedge_ibis::spice::{runner, Source};
use wedge_ibis::{extract, playback, simulate, verify};

const USAGE: &str = "usage:
  wedge-ibis plan PAD.toml [--build DIR]
  wedge-ibis build PAD.toml [--jobs N] [--build DIR]
  wedge-ibis simulate PAD.toml [--jobs N] [--build DIR]
  wedge-ibis extract PAD.toml [--build DIR]
  wedge-ibis play PAD.ibs|PAD.toml [--build DIR]
  wedge-ibis verify PAD.toml --bench quick|tran [--ibs FILE] [--column typ|min|max] [--signoff] [--jobs N] [--build DIR]";

struct Options {
    command: String,
    input: PathBuf,
    jobs: usize,
    build: PathBuf,
    bench: Option<String>,
    column: Option<String>,
    signoff: bool,
    ibs: Option<PathBuf>,
}

fn options(arguments: &[String]) -> Result<Options> {
    let mut words = arguments.iter();
    let command = words.next().cloned().unwrap_or_default();
    let mut input = None;
    let mut found = Options { command, input: PathBuf::new(), jobs: runner::default_workers(), build: PathBuf::from("build"), bench: None, column: None, signoff: false, ibs: None };
    while let Some(word) = words.next() {
        let mut value = |flag: &str| words.next().cloned().with_context(|| format!("{flag} needs a value"));
        match word.as_str() {
            "--jobs" => found.jobs = value("--jobs")?.parse().context("--jobs needs a count")?,
            "--build" => found.build = PathBuf::from(value("--build")?),
            "--bench" => found.bench = Some(value("--bench")?),
            "--column" => found.column = Some(value("--column")?),
            "--signoff" => found.signoff = true,
            "--ibs" => found.ibs = Some(PathBuf::from(value("--ibs")?)),
            flag if flag.starts_with("--") => bail!("unknown option {flag}\n{USAGE}"),
            path if input.is_none() => input = Some(PathBuf::from(path)),
            extra => bail!("unexpected argument {extra}\n{USAGE}"),
        }
    }
    found.input = input.with_context(|| format!("no input file\n{USAGE}"))?;
    if found.jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    Ok(found)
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
            true,
        )?;
        let command = format!("wedge-ibis verify {} --bench {} --signoff, signoff corner {}", pad.file.display(), bench.name(), run.column);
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
        false,
    )?;
    let command = format!("wedge-ibis verify {} --bench {} --ibs {}", pad.file.display(), bench.name(), ibs.display());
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

fn run(arguments: &[String]) -> Result<()> {
    let options = options(arguments)?;
    let load = |path: &Path| Pad::load(path);
    match options.command.as_str() {
        "plan" => {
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
        "simulate" => simulate::simulate(&load(&options.input)?, &options.build, options.jobs),
        "extract" => without_old_models(&options, || extract::extract(&load(&options.input)?, &options.build).map(|path| eprintln!("extract: wrote {}", path.display()))),
        "build" => without_old_models(&options, || {
            let pad = load(&options.input)?;
            extract::remove_models_of(&options.build, &options.input)?;
            simulate::simulate(&pad, &options.build, options.jobs)?;
            let path = extract::extract(&pad, &options.build)?;
            eprintln!("build: wrote {}", path.display());
            Ok(())
        }),
        "play" => {
            let ibs = if options.input.extension().is_some_and(|extension| extension == "toml") {
                extract::ibis_path(&options.build, &load(&options.input)?)
            } else {
                options.input.clone()
            };
            for path in playback::play(&ibs, &options.build)? {
                eprintln!("play: wrote {}", path.display());
            }
            Ok(())
        }
        "verify" => run_verify(&load(&options.input)?, &options),
        other => bail!("unknown command {other:?}\n{USAGE}"),
    }
}

fn main() {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if let Err(error) = run(&arguments) {
        eprintln!("error: {error:#}");
        std::process::exit(1);
    }
}
