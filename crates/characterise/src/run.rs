use std::collections::{BTreeMap, BTreeSet};
use std::io::{IsTerminal, Write};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{mpsc, Arc, Mutex};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
pub const TOOL_VERSION: &str = env!("CARGO_PKG_VERSION");

/// One ngspice process: a deck in its own run folder.
#[derive(Clone, Debug)]
pub struct Job {
    pub folder: PathBuf,
    pub deck: String,
    /// Files the deck includes; their contents enter the cache key.
    pub inputs: Vec<PathBuf>,
    pub expected: Vec<String>,
    pub points: usize,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Measures {
    pub key: String,
    pub points: Vec<PointMeasures>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointMeasures {
    pub index: usize,
    pub values: BTreeMap<String, f64>,
    /// Measure name and the ngspice line that says why it failed.
    pub failed: Vec<(String, String)>,
}

pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .output()
        .context("running ngspice -v; is ngspice installed?")?;
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let line = text
        .lines()
        .find(|line| line.contains("ngspice-"))
        .context("ngspice -v printed no version")?;
    Ok(line.trim().to_string())
}

/// Every file that a model or netlist file pulls in by .include or .lib, itself first.
pub fn included_files(root: &Path) -> Result<Vec<PathBuf>> {
    let mut seen = BTreeSet::new();
    let mut order = Vec::new();
    let mut stack = vec![root.to_path_buf()];
    while let Some(path) = stack.pop() {
        if !seen.insert(path.clone()) {
            continue;
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let Some(folder) = path.parent().map(Path::to_path_buf) else {
            bail!("{} has no folder", path.display());
        };
        for line in text.lines() {
            let mut words = line.split_whitespace();
            let Some(first) = words.next() else { continue };
            let first = first.to_ascii_lowercase();
            if first != ".include" && first != ".inc" && first != ".lib" {
                continue;
            }
            let Some(target) = words.next() else { continue };
            // A bare ".lib NAME" opens a section, it includes nothing.
            if first == ".lib" && words.next().is_none() {
                continue;
            }
            let target = target.trim_matches(|c| c == '"' || c == '\'');
            let resolved = if Path::new(target).is_absolute() { PathBuf::from(target) } else { folder.join(target) };
            stack.push(resolved);
        }
        order.push(path);
    }
    Ok(order)
}

/// Hash of everything that decides a run's result.
pub fn cache_key(deck: &str, inputs: &[PathBuf], extra: &[String], ngspice: &str) -> Result<String> {
    let mut hasher = Sha256::new();
    hasher.update(b"deck\0");
    hasher.update(deck.as_bytes());
    for input in inputs {
        let bytes = std::fs::read(input).with_context(|| format!("reading {} for the run key", input.display()))?;
        hasher.update(b"\0file\0");
        hasher.update(input.to_string_lossy().as_bytes());
        hasher.update(b"\0");
        hasher.update(&bytes);
    }
    for item in extra {
        hasher.update(b"\0extra\0");
        hasher.update(item.as_bytes());
    }
    hasher.update(b"\0spiceinit\0");
    hasher.update(SPICEINIT.as_bytes());
    hasher.update(b"\0ngspice\0");
    hasher.update(ngspice.as_bytes());
    hasher.update(b"\0tool\0");
    hasher.update(TOOL_VERSION.as_bytes());
    Ok(format!("{:x}", hasher.finalize()))
}

/// Whether a transient stopped on its time step. Its measures after the stop fail, so the
/// point is retried with a longer window like any failed point, instead of failing the run.
fn transient_aborted(log: &str) -> bool {
    log.lines().any(|line| line.contains("Timestep too small")) && log.lines().any(|line| line.contains("simulation(s) aborted"))
}

/// Runs one job, or reuses its folder when measures.json carries the same key.
pub fn run_job(job: &Job, key: &str) -> Result<Measures> {
    let stored = job.folder.join("measures.json");
    if let Ok(text) = std::fs::read_to_string(&stored) {
        if let Ok(measures) = serde_json::from_str::<Measures>(&text) {
            if measures.key == key && measures.points.len() == job.points {
                return Ok(measures);
            }
        }
    }
    if job.folder.exists() {
        std::fs::remove_dir_all(&job.folder).with_context(|| format!("clearing {}", job.folder.display()))?;
    }
    std::fs::create_dir_all(&job.folder)?;
    std::fs::write(job.folder.join("deck.sp"), &job.deck)?;
    std::fs::write(job.folder.join(".spiceinit"), SPICEINIT)?;
    let log_path = job.folder.join("ngspice.log");
    let log = std::fs::File::create(&log_path)?;
    let status = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&job.folder)
        .env("OMP_NUM_THREADS", "1")
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .context("starting ngspice")?;
    let text = std::fs::read_to_string(&log_path)?;
    let aborted = transient_aborted(&text);
    if !status.success() && !aborted {
        let tail: Vec<&str> = text.lines().rev().take(5).collect();
        bail!("ngspice failed in {} ({}): {}", job.folder.display(), status, tail.join(" | "));
    }
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("could not find a valid modelname") || lower.starts_with("error on line") {
            bail!("ngspice error in {}: {}", job.folder.display(), line.trim());
        }
    }
    let expected: Vec<&str> = job.expected.iter().map(String::as_str).collect();
    let parsed = spice::measure::parse_points(&text, &expected)
        .with_context(|| format!("measures of {}", job.folder.display()))?;
    if parsed.len() != job.points {
        bail!("{} printed {} points, expected {}", job.folder.display(), parsed.len(), job.points);
    }
    if aborted && parsed.iter().all(|point| point.failed.is_empty()) {
        bail!("a transient in {} was aborted, yet every measure has a value", job.folder.display());
    }
    let measures = Measures {
        key: key.to_string(),
        points: parsed
            .into_iter()
            .map(|point| PointMeasures { index: point.index, values: point.values, failed: point.failed })
            .collect(),
    };
    std::fs::write(&stored, serde_json::to_string_pretty(&measures)?)?;
    Ok(measures)
}

/// Batch counter on standard error: one line redrawn in place on a terminal, and in a log
/// only the finished count, on a line of its own.
struct Progress {
    total: usize,
    terminal: bool,
    last: Option<(usize, usize)>,
}

impl Progress {
    fn new(total: usize) -> Progress {
        Progress { total, terminal: std::io::stderr().is_terminal(), last: None }
    }

    fn line(&self, batches: usize, points: usize) -> String {
        format!("batches {}/{}, points {}", batches, self.total, points)
    }

    fn show(&mut self, batches: usize, points: usize) {
        self.last = Some((batches, points));
        if self.terminal {
            eprint!("\r{}\x1b[K", self.line(batches, points));
            let _ = std::io::stderr().flush();
        }
    }

    fn finish(&self) {
        match (self.terminal, self.last) {
            (true, Some(_)) => eprintln!(),
            (false, Some((batches, points))) => eprintln!("{}", self.line(batches, points)),
            (_, None) => {}
        }
    }
}

/// Runs jobs on a fixed pool of worker threads, one ngspice process each.
pub fn run_pool(jobs: Vec<(Job, String)>, workers: usize) -> Result<Vec<Measures>> {
    let total = jobs.len();
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>()));
    let (sender, receiver) = mpsc::channel();
    let mut handles = Vec::new();
    for _ in 0..workers.max(1).min(total.max(1)) {
        let queue = Arc::clone(&queue);
        let sender = sender.clone();
        handles.push(std::thread::spawn(move || loop {
            let next = queue.lock().map(|mut queue| queue.pop()).unwrap_or(None);
            let Some((index, (job, key))) = next else { break };
            let result = run_job(&job, &key);
            if sender.send((index, job.points, result)).is_err() {
                break;
            }
        }));
    }
    drop(sender);
    let mut results: Vec<Option<Result<Measures>>> = (0..total).map(|_| None).collect();
    let mut done_points = 0;
    let mut progress = Progress::new(total);
    for (count, (index, points, result)) in receiver.iter().enumerate() {
        done_points += points;
        progress.show(count + 1, done_points);
        results[index] = Some(result);
    }
    progress.finish();
    for handle in handles {
        handle.join().map_err(|_| anyhow::anyhow!("a worker thread panicked"))?;
    }
    results
        .into_iter()
        .enumerate()
        .map(|(index, result)| result.with_context(|| format!("job {} never finished", index))?)
        .collect()
}

#[cfg(test)]
mod abort_tests {
    use super::transient_aborted;

    #[test]
    fn only_a_time_step_abort_counts() {
        let stopped = "doAnalyses: TRAN:  Timestep too small; time = 2.35e-08\ntran simulation(s) aborted\n";
        assert!(transient_aborted(stopped));
        assert!(!transient_aborted("tran simulation(s) aborted\n"));
        assert!(!transient_aborted("doAnalyses: TRAN:  Timestep too small\n"));
        assert!(!transient_aborted("Error on line 3\n"));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn key_follows_included_contents() {
        let folder = std::env::temp_dir().join(format!("ark_key_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let netlist = folder.join("pad.sp");
        std::fs::write(&netlist, "R1 a b 1k\n").unwrap();
        let deck = format!(".include {}\n", netlist.display());
        let first = cache_key(&deck, &[netlist.clone()], &[], "ngspice-45").unwrap();
        let again = cache_key(&deck, &[netlist.clone()], &[], "ngspice-45").unwrap();
        assert_eq!(first, again);
        std::fs::write(&netlist, "R1 a b 2k\n").unwrap();
        let changed = cache_key(&deck, &[netlist.clone()], &[], "ngspice-45").unwrap();
        assert_ne!(first, changed, "same path, new contents must give a new key");
        let other_ageing = cache_key(&deck, &[netlist.clone()], &["ageing B".into()], "ngspice-45").unwrap();
        assert_ne!(changed, other_ageing);
        let other_version = cache_key(&deck, &[netlist.clone()], &[], "ngspice-46").unwrap();
        assert_ne!(changed, other_version);
        std::fs::remove_file(&netlist).unwrap();
        assert!(cache_key(&deck, &[netlist], &[], "ngspice-45").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn includes_are_followed() {
        let folder = std::env::temp_dir().join(format!("ark_inc_{}", std::process::id()));
        std::fs::create_dir_all(folder.join("sub")).unwrap();
        std::fs::write(folder.join("top.lib"), ".lib tt\n.include sub/a.spice\n.endl tt\n").unwrap();
        std::fs::write(folder.join("sub/a.spice"), ".include b.spice\n").unwrap();
        std::fs::write(folder.join("sub/b.spice"), "* leaf\n").unwrap();
        let files = included_files(&folder.join("top.lib")).unwrap();
        assert_eq!(files.len(), 3);
        std::fs::remove_file(folder.join("sub/b.spice")).unwrap();
        assert!(included_files(&folder.join("top.lib")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
