// ngspice runner

use super::{cache, output, Job};
use anyhow::{anyhow, bail, Context, Result};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicBool, Ordering};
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
    run_each_needing(jobs, 0, workers, stage)
}

/// As run_each, but once one of the first `needed` jobs has failed, no further job is started,
/// because the caller throws every result away. Each job left out gets an error.
pub fn run_each_needing(jobs: Vec<Job>, needed: usize, workers: usize, stage: &str) -> Vec<Result<()>> {
    let total = jobs.len();
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<std::collections::VecDeque<_>>()));
    let failed = Arc::new(AtomicBool::new(false));
    let (sender, receiver) = mpsc::channel();
    let started = Instant::now();
    let mut threads = Vec::new();
    for _ in 0..workers.max(1).min(total.max(1)) {
        let queue = Arc::clone(&queue);
        let failed = Arc::clone(&failed);
        let sender = sender.clone();
        threads.push(std::thread::spawn(move || loop {
            if failed.load(Ordering::SeqCst) {
                break;
            }
            let next = queue.lock().unwrap().pop_front();
            let Some((index, job)) = next else { break };
            let begun = Instant::now();
            let result = run_one(&job);
            if index < needed && result.is_err() {
                failed.store(true, Ordering::SeqCst);
            }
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
    let lost = if failed.load(Ordering::SeqCst) { "not run, because a job it needs failed" } else { "a worker stopped before its job ended" };
    results.into_iter().map(|result| result.unwrap_or_else(|| Err(anyhow!(lost)))).collect()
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

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const GOOD: &str = "* divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n";
    const BAD: &str = "* missing subcircuit\nv1 a 0 dc 1\nx1 a 0 nokit_cell\n.op\n.end\n";

    fn jobs(case: &str, decks: &[&str]) -> Vec<Job> {
        let root = PathBuf::from("target/test-builds/runner").join(case);
        if root.exists() {
            std::fs::remove_dir_all(&root).unwrap();
        }
        decks
            .iter()
            .enumerate()
            .map(|(index, deck)| Job { label: format!("{case} {index}"), folder: root.join(index.to_string()), deck: deck.to_string(), environment: vec![], files: vec![], cache: None })
            .collect()
    }

    /// Which jobs ran, from their folders, and the errors of the rest.
    fn outcome(jobs: &[Job], results: &[Result<()>]) -> Vec<String> {
        jobs.iter()
            .zip(results)
            .map(|(job, result)| match result {
                Ok(()) => "ok".to_string(),
                Err(error) if !job.folder.exists() => format!("left out: {error}"),
                Err(_) => "failed".to_string(),
            })
            .collect()
    }

    #[test]
    fn a_needed_failure_leaves_the_rest_out() {
        println!("run_each_needing on one worker: a failure among the first `needed` jobs starts no further job; one just past them, or with none needed, stops nothing");
        let cases: [(&str, &[&str], usize, [&str; 3]); 4] = [
            ("first_needed", &[BAD, GOOD, GOOD], 1, ["failed", "left out", "left out"]),
            ("second_needed", &[GOOD, BAD, GOOD], 2, ["ok", "failed", "left out"]),
            ("just_past", &[GOOD, BAD, GOOD], 1, ["ok", "failed", "ok"]),
            ("none_needed", &[BAD, GOOD, GOOD], 0, ["failed", "ok", "ok"]),
        ];
        for (case, decks, needed, wanted) in cases {
            let queued = jobs(case, decks);
            let results = run_each_needing(jobs(case, decks), needed, 1, "runner");
            let found = outcome(&queued, &results);
            println!("  {case}, {needed} needed: {found:?}");
            for (found, wanted) in found.iter().zip(wanted) {
                assert!(found.starts_with(wanted), "{case}: {found} where {wanted} was wanted");
            }
            for line in found.iter().filter(|line| line.starts_with("left out")) {
                assert!(line.contains("a job it needs failed"), "{line}");
            }
        }
    }
}
