// ngspice runner

use super::{cache, output, Job};
use anyhow::{anyhow, bail, Context, Result};
use std::process::{Command, Stdio};
use std::sync::mpsc;
use std::sync::{Arc, Mutex};
use std::time::Instant;

pub fn default_workers() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

/// Runs one deck in its folder, or copies a cached run of the same inputs into it; true for a
/// cache hit. The folder is emptied first.
pub fn run_one(job: &Job) -> Result<bool> {
    let Some(cache) = &job.cache else {
        run_ngspice(job)?;
        return Ok(false);
    };

    // look up
    let root = std::env::current_dir().context("cannot read the current folder")?;
    let key = cache::key(job, &cache::ngspice_version()?, &root).with_context(|| format!("cannot key the cache for {}", job.folder.display()))?;
    match cache::lookup(cache, &key, &job.folder) {
        Ok(true) => {
            write_inputs(job)?;
            return Ok(true);
        }
        Ok(false) => {}
        // a cache that can't be read costs a run, never the result
        Err(error) => eprintln!("warning: {error:#}; running {} again", job.folder.display()),
    }

    // run and store
    run_ngspice(job)?;
    if let Err(error) = cache::fill(cache, &key, &job.folder) {
        eprintln!("warning: {error:#}");
    }
    Ok(false)
}

/// Writes the deck and the files beside it.
fn write_inputs(job: &Job) -> Result<()> {
    std::fs::write(job.folder.join("deck.sp"), &job.deck)?;
    for (name, text) in &job.files {
        std::fs::write(job.folder.join(name), text)?;
    }
    Ok(())
}

/// Runs one deck in its emptied folder and checks the log.
fn run_ngspice(job: &Job) -> Result<()> {
    if job.folder.exists() {
        std::fs::remove_dir_all(&job.folder).with_context(|| format!("cannot empty {}", job.folder.display()))?;
    }
    std::fs::create_dir_all(&job.folder).with_context(|| format!("cannot make {}", job.folder.display()))?;
    write_inputs(job)?;
    let log = std::fs::File::create(job.folder.join("ngspice.log"))?;
    let status = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&job.folder)
        .envs(job.environment.iter().map(|(key, value)| (key.as_str(), value.as_str())))
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .map_err(|error| anyhow!("cannot start ngspice for {}: {error}", job.folder.display()))?;
    let text = std::fs::read_to_string(job.folder.join("ngspice.log"))?;
    let errors = output::log_errors(&text);
    if !errors.is_empty() {
        bail!("ngspice failed in {}: {}", job.folder.display(), output::summary(&errors));
    }
    if !status.success() {
        bail!("ngspice exited with {status} in {}", job.folder.display());
    }
    Ok(())
}

/// Runs every job on `workers` threads, with a progress line on stderr for each;
/// the results come back in the jobs' order.
pub fn run_each(jobs: Vec<Job>, workers: usize, stage: &str) -> Vec<Result<()>> {
    let total = jobs.len();
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<std::collections::VecDeque<_>>()));
    let (sender, receiver) = mpsc::channel();
    let started = Instant::now();
    let mut threads = Vec::new();
    for _ in 0..workers.max(1).min(total.max(1)) {
        let queue = Arc::clone(&queue);
        let sender = sender.clone();
        threads.push(std::thread::spawn(move || loop {
            let next = queue.lock().unwrap().pop_front();
            let Some((index, job)) = next else { break };
            let begun = Instant::now();
            let result = run_one(&job);
            let _ = sender.send((index, job.label.clone(), begun.elapsed().as_secs_f64(), result));
        }));
    }
    drop(sender);
    let mut results: Vec<Option<Result<()>>> = (0..total).map(|_| None).collect();
    for (done, (index, label, seconds, result)) in receiver.iter().enumerate() {
        let state = match result {
            Ok(true) => "done from the cache",
            Ok(false) => "done",
            Err(_) => "FAILED",
        };
        eprintln!("{stage}: [{}/{total}] {label} {state} in {seconds:.1} s ({:.1} s elapsed)", done + 1, started.elapsed().as_secs_f64());
        results[index] = Some(result.map(|_| ()));
    }
    for thread in threads {
        let _ = thread.join();
    }
    results.into_iter().map(|result| result.unwrap_or_else(|| Err(anyhow!("a worker stopped before its job ended")))).collect()
}

/// Runs every job; any failure fails the whole stage and names its run folder.
pub fn run_all(jobs: Vec<Job>, workers: usize, stage: &str) -> Result<()> {
    let total = jobs.len();
    let failures: Vec<String> = run_each(jobs, workers, stage).into_iter().filter_map(|result| result.err()).map(|error| format!("{error:#}")).collect();
    if !failures.is_empty() {
        bail!("{} of {total} runs failed:\n  {}", failures.len(), failures.join("\n  "));
    }
    Ok(())
}
