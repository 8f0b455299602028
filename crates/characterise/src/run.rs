use std::collections::{BTreeMap, BTreeSet};
use std::io::{IsTerminal, Write};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{mpsc, Arc, Mutex};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use spice::measure::PointEnd;
use sha2::{Digest, Sha256};

pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
pub const TOOL_VERSION: &str = env!("CARGO_PKG_VERSION");

/// Retries of a point, by count: a measure that missed its window is run again with a
/// doubled window, and a transient that ngspice stopped on its time step with the largest
/// step halved, each at most this many times.
pub const RETRIES: usize = 2;

/// The window and the largest internal step of one attempt at a point, as multiples of
/// those of its first attempt.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Try {
    pub window: f64,
    pub step: f64,
}

impl Try {
    pub const FIRST: Try = Try { window: 1.0, step: 1.0 };
}

/// One ngspice process: a deck in its own run folder.
#[derive(Clone, Debug)]
pub struct Job {
    pub folder: PathBuf,
    pub deck: String,
    /// Files the deck includes; their contents enter the cache key.
    pub inputs: Vec<PathBuf>,
    pub expected: Vec<String>,
    /// The attempt that the deck makes at each of its points, in deck order.
    pub tries: Vec<Try>,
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
    /// ngspice's line when it stopped this point's transient on its time step.
    pub stopped: Option<String>,
    /// The process never finished this point, because a transient before it stopped.
    pub not_reached: bool,
    /// The window and largest step this point was run with.
    pub tried: Try,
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

/// Runs one job, or reuses its folder when measures.json carries the same key. A
/// transient that ngspice stopped on its time step leaves its point marked, and the points
/// after it that the process did not finish marked as not reached; ngspice ending on a
/// signal, an error line, or a log that cannot be read fails the job.
pub fn run_job(job: &Job, key: &str) -> Result<Measures> {
    let stored = job.folder.join("measures.json");
    if let Ok(text) = std::fs::read_to_string(&stored) {
        if let Ok(measures) = serde_json::from_str::<Measures>(&text) {
            if measures.key == key && measures.points.len() == job.tries.len() {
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
    if status.code().is_none() {
        bail!("ngspice ended on a signal in {} ({})", job.folder.display(), status);
    }
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("could not find a valid modelname") || lower.starts_with("error on line") {
            bail!("ngspice error in {}: {}", job.folder.display(), line.trim());
        }
    }
    let expected: Vec<&str> = job.expected.iter().map(String::as_str).collect();
    let ends = spice::measure::parse_run(&text, &expected, job.tries.len())
        .with_context(|| format!("measures of {}", job.folder.display()))?;
    let stopped = ends.iter().any(|end| matches!(end, PointEnd::Stopped { .. }));
    // ngspice exits with 1 when the last transient of a deck stopped; nothing else excuses it.
    if !status.success() && !stopped {
        let tail: Vec<&str> = text.lines().rev().take(5).collect();
        bail!("ngspice failed in {} ({}): {}", job.folder.display(), status, tail.join(" | "));
    }
    let points = ends
        .into_iter()
        .zip(&job.tries)
        .map(|(end, &tried)| match end {
            PointEnd::Ran(point) => PointMeasures {
                index: point.index,
                values: point.values,
                failed: point.failed,
                stopped: None,
                not_reached: false,
                tried,
            },
            PointEnd::Stopped { index, line } => PointMeasures {
                index,
                values: BTreeMap::new(),
                failed: Vec::new(),
                stopped: Some(line),
                not_reached: false,
                tried,
            },
            PointEnd::NotReached { index } => PointMeasures {
                index,
                values: BTreeMap::new(),
                failed: Vec::new(),
                stopped: None,
                not_reached: true,
                tried,
            },
        })
        .collect();
    let measures = Measures { key: key.to_string(), points };
    std::fs::write(&stored, serde_json::to_string_pretty(&measures)?)?;
    Ok(measures)
}

/// What a point came to after its retries. A point that still fails carries the measure
/// and the ngspice line; a transient stopped on every try fails on `transient`.
#[derive(Clone, Debug)]
pub struct PointOutcome {
    pub values: BTreeMap<String, f64>,
    pub failed: Vec<(String, String)>,
    pub tried: Try,
}

fn chunks<T: Clone>(items: &[T], count: usize) -> Vec<Vec<T>> {
    let count = count.max(1).min(items.len().max(1));
    let size = items.len().div_ceil(count);
    items.chunks(size.max(1)).map(|chunk| chunk.to_vec()).collect()
}

/// Runs `count` points with their retries on `workers` processes at a time.
///
/// First attempts are split over the workers, and each retry runs in a process of its own.
/// A point whose measures fail, or whom `judge` fails, is run again with a doubled window; a
/// point whose transient ngspice stopped on its time step, with its largest step halved and
/// then quartered, because a longer window follows the same path to the same stop; each at
/// most RETRIES times. A point that a stop before it left unfinished runs again in a new
/// process as a first attempt. `make_job` writes the deck of one process for points with
/// their tries, given the round and the process's number in it.
pub fn run_points(
    count: usize,
    workers: usize,
    make_job: &dyn Fn(&[(usize, Try)], usize, usize) -> Result<(Job, String)>,
    judge: &dyn Fn(usize, &PointMeasures) -> Result<Vec<(String, String)>>,
) -> Result<Vec<PointOutcome>> {
    #[derive(Clone, Copy)]
    struct State {
        tried: Try,
        widened: usize,
        halved: usize,
    }
    let mut states = vec![State { tried: Try::FIRST, widened: 0, halved: 0 }; count];
    let mut outcomes: Vec<Option<PointOutcome>> = vec![None; count];
    let mut due: Vec<usize> = (0..count).collect();
    // Every round finishes or advances the first point of each process, so this many rounds
    // end every point.
    let rounds = 1 + count * (2 * RETRIES + 1);
    for round in 0.. {
        if due.is_empty() {
            break;
        }
        if round >= rounds {
            bail!("points {:?} were still due after {} rounds", due, rounds);
        }
        let (first, retried): (Vec<usize>, Vec<usize>) =
            due.iter().partition(|&&index| states[index].tried == Try::FIRST);
        let mut groups = chunks(&first, workers);
        groups.retain(|group| !group.is_empty());
        groups.extend(retried.into_iter().map(|index| vec![index]));
        let mut jobs = Vec::new();
        for (number, group) in groups.iter().enumerate() {
            let points: Vec<(usize, Try)> = group.iter().map(|&index| (index, states[index].tried)).collect();
            jobs.push(make_job(&points, round, number)?);
        }
        let results = run_pool(jobs, workers)?;
        let mut next = Vec::new();
        for (group, measures) in groups.iter().zip(results) {
            for (&index, measured) in group.iter().zip(measures.points) {
                let state = &mut states[index];
                if measured.not_reached {
                    next.push(index);
                    continue;
                }
                if let Some(line) = measured.stopped {
                    if state.halved < RETRIES {
                        state.halved += 1;
                        state.tried.step /= 2.0;
                        next.push(index);
                    } else {
                        outcomes[index] = Some(PointOutcome {
                            values: BTreeMap::new(),
                            failed: vec![("transient".to_string(), line)],
                            tried: state.tried,
                        });
                    }
                    continue;
                }
                let mut failed = measured.failed.clone();
                failed.extend(judge(index, &measured)?);
                if !failed.is_empty() && state.widened < RETRIES {
                    state.widened += 1;
                    state.tried.window *= 2.0;
                    next.push(index);
                    continue;
                }
                outcomes[index] = Some(PointOutcome { values: measured.values, failed, tried: state.tried });
            }
        }
        due = next;
    }
    outcomes
        .into_iter()
        .enumerate()
        .map(|(index, outcome)| outcome.with_context(|| format!("point {} has no result", index)))
        .collect()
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
            if sender.send((index, job.tries.len(), result)).is_err() {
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
mod tests {
    use super::*;

    #[test]
    fn chunks_cover_every_item_once() {
        let items: Vec<usize> = (0..12).collect();
        for count in [1, 2, 5, 8, 12, 20] {
            let parts = chunks(&items, count);
            assert!(parts.len() <= count);
            let joined: Vec<usize> = parts.into_iter().flatten().collect();
            assert_eq!(joined, items);
        }
    }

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
