use std::collections::{BTreeMap, BTreeSet};
use std::io::{BufRead, IsTerminal, Write};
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
    pub expected: Vec<String>,
    /// The attempt that the deck makes at each of its points, in deck order.
    pub tries: Vec<Try>,
    /// The run key of each point (see `cache_key`), under which its measures are stored as
    /// soon as the process has printed them.
    pub keys: Vec<String>,
    /// Folder of stored points; None stores nothing (a walk check, a timed point).
    pub store: Option<PathBuf>,
}

/// What one process printed, point by point, and its wall time.
#[derive(Clone, Debug)]
pub struct Measures {
    pub points: Vec<PointMeasures>,
    pub seconds: f64,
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

/// Where a point's measures are stored under its key.
fn stored_path(store: &Path, key: &str) -> PathBuf {
    store.join(&key[..2.min(key.len())]).join(format!("{}.json", key))
}

/// The measures stored under a key, if any. A stored file that cannot be read fails.
pub fn stored_point(store: &Path, key: &str) -> Result<Option<PointMeasures>> {
    let path = stored_path(store, key);
    if !path.exists() {
        return Ok(None);
    }
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let point: PointMeasures = serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    Ok(Some(point))
}

/// Stores a point's measures under its key, through a temporary file, so that a run cut
/// off while writing leaves no half-written point.
fn store_point(store: &Path, key: &str, point: &PointMeasures) -> Result<()> {
    let path = stored_path(store, key);
    let folder = path.parent().context("a stored point has no folder")?;
    std::fs::create_dir_all(folder)?;
    let temporary = folder.join(format!(".{}.{}.tmp", key, std::process::id()));
    std::fs::write(&temporary, serde_json::to_string_pretty(point)?)?;
    std::fs::rename(&temporary, &path)?;
    Ok(())
}

fn point_measures(end: PointEnd, tried: Try) -> PointMeasures {
    match end {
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
    }
}

/// Stores every point of `ends` from `from` on that ran or stopped.
fn store_ends(job: &Job, ends: Vec<PointEnd>, from: usize) -> Result<()> {
    let Some(store) = &job.store else { return Ok(()) };
    for (index, end) in ends.into_iter().enumerate().skip(from) {
        if matches!(end, PointEnd::NotReached { .. }) {
            continue;
        }
        let key = job.keys.get(index).with_context(|| format!("point {} of {} has no key", index, job.folder.display()))?;
        store_point(store, key, &point_measures(end, job.tries[index]))?;
    }
    Ok(())
}

/// Runs one job in its folder. Each point's measures are stored under its key as soon as the
/// next point begins, so a run cut off part-way keeps what it printed; the whole log is read
/// again when ngspice ends, and its reading stands. A transient that ngspice stopped on its
/// time step leaves its point marked, and the points after it that the process did not finish
/// marked as not reached; ngspice ending on a signal, an error line, or a log that cannot be
/// read fails the job.
pub fn run_job(job: &Job) -> Result<Measures> {
    if job.store.is_some() && job.keys.len() != job.tries.len() {
        bail!("{} has {} keys for {} points", job.folder.display(), job.keys.len(), job.tries.len());
    }
    if job.folder.exists() {
        std::fs::remove_dir_all(&job.folder).with_context(|| format!("clearing {}", job.folder.display()))?;
    }
    std::fs::create_dir_all(&job.folder)?;
    std::fs::write(job.folder.join("deck.sp"), &job.deck)?;
    std::fs::write(job.folder.join(".spiceinit"), SPICEINIT)?;
    let log_path = job.folder.join("ngspice.log");
    let mut log = std::fs::File::create(&log_path)?;
    let expected: Vec<&str> = job.expected.iter().map(String::as_str).collect();
    let started = std::time::Instant::now();
    let (reader, writer) = std::io::pipe().context("opening a pipe for ngspice's output")?;
    let mut child = {
        let mut command = Command::new("ngspice");
        command
            .args(["-b", "deck.sp"])
            .current_dir(&job.folder)
            .env("OMP_NUM_THREADS", "1")
            .stdout(writer.try_clone()?)
            .stderr(writer);
        command.spawn().context("starting ngspice")?
    };
    let read = |reader: std::io::PipeReader, log: &mut std::fs::File| -> Result<String> {
        let mut text = String::new();
        let mut stored = 0;
        let mut reader = std::io::BufReader::new(reader);
        let mut bytes = Vec::new();
        loop {
            bytes.clear();
            if reader.read_until(b'\n', &mut bytes)? == 0 {
                return Ok(text);
            }
            let line = String::from_utf8_lossy(&bytes);
            // A new point has begun, so the ones before it have printed everything.
            let words: Vec<&str> = line.split_whitespace().collect();
            let begun = match words.as_slice() {
                [mark, index, ..] if *mark == spice::measure::POINT_MARK => index.parse::<usize>().ok(),
                _ => None,
            };
            if let Some(index) = begun {
                if index > stored && index <= job.tries.len() {
                    if let Ok(ends) = spice::measure::parse_run(&text, &expected, index) {
                        store_ends(job, ends, stored)?;
                        stored = index;
                    }
                }
            }
            text.push_str(&line);
            if !line.ends_with('\n') {
                text.push('\n');
            }
            log.write_all(&bytes)?;
        }
    };
    let text = match read(reader, &mut log) {
        Ok(text) => text,
        Err(error) => {
            let _ = child.kill();
            let _ = child.wait();
            return Err(error.context(format!("reading ngspice's output in {}", job.folder.display())));
        }
    };
    let status = child.wait().context("waiting for ngspice")?;
    let seconds = started.elapsed().as_secs_f64();
    if status.code().is_none() {
        bail!("ngspice ended on a signal in {} ({})", job.folder.display(), status);
    }
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("could not find a valid modelname") || lower.starts_with("error on line") {
            bail!("ngspice error in {}: {}", job.folder.display(), line.trim());
        }
    }
    let ends = spice::measure::parse_run(&text, &expected, job.tries.len())
        .with_context(|| format!("measures of {}", job.folder.display()))?;
    let stopped = ends.iter().any(|end| matches!(end, PointEnd::Stopped { .. }));
    // ngspice exits with 1 when the last transient of a deck stopped; nothing else excuses it.
    if !status.success() && !stopped {
        let tail: Vec<&str> = text.lines().rev().take(5).collect();
        bail!("ngspice failed in {} ({}): {}", job.folder.display(), status, tail.join(" | "));
    }
    store_ends(job, ends.clone(), 0)?;
    let points: Vec<PointMeasures> =
        ends.into_iter().zip(&job.tries).map(|(end, &tried)| point_measures(end, tried)).collect();
    std::fs::write(job.folder.join("measures.json"), serde_json::to_string_pretty(&points)?)?;
    Ok(Measures { points, seconds })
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

/// Processes of first attempts that each worker takes, about. A derate of six schematic nodes
/// on 7 workers took 1.19 times its process time over the workers with two (its 24 timing
/// processes of equal cost ran in four waves, the last of three) and 1.12 with four (one
/// process ended 108 s after the others), after17-1 and after17-2 in doc/results.md.
/// Smaller processes leave a shorter tail, for one more set-up (about 5 s on the schematic
/// netlist, lib-section-1) each.
const PROCESSES_PER_WORKER: usize = 8;

/// First attempts split into processes. Points of one group share a process (one arc at one
/// node). Each group is cut into as many processes as its cost holds a share of the whole
/// worth an eighth of one worker's (PROCESSES_PER_WORKER), so that no process is much larger
/// than another; the costliest go first, so that the workers finish together. On one worker
/// a group stays whole.
fn first_processes(first: &[usize], group: &dyn Fn(usize) -> usize, cost: &dyn Fn(usize) -> f64, workers: usize) -> Vec<Vec<usize>> {
    let total: f64 = first.iter().map(|&index| cost(index)).sum();
    let target = total / (PROCESSES_PER_WORKER * workers.max(1)) as f64;
    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for &index in first {
        groups.entry(group(index)).or_default().push(index);
    }
    let mut processes: Vec<(f64, Vec<usize>)> = Vec::new();
    for members in groups.values() {
        let group_cost: f64 = members.iter().map(|&index| cost(index)).sum();
        // one worker gains nothing from a cut, which would only pay the set-up again
        let count = if workers > 1 && target > 0.0 { (group_cost / target).ceil() as usize } else { 1 };
        for chunk in chunks(members, count.clamp(1, members.len())) {
            let chunk_cost = chunk.iter().map(|&index| cost(index)).sum();
            processes.push((chunk_cost, chunk));
        }
    }
    // stable: among equal costs the request's order stands
    processes.sort_by(|one, other| other.0.total_cmp(&one.0));
    processes.into_iter().map(|(_, chunk)| chunk).collect()
}

/// How a set of points was run.
#[derive(Clone, Debug, Default, PartialEq, Serialize)]
pub struct RunStats {
    /// Points that ngspice ran, retries included, and points taken from the store.
    pub run: usize,
    pub reused: usize,
    /// Points whose outcome took more than a first attempt.
    pub retried: usize,
    pub processes: usize,
    /// Wall time of every process, summed, and of the whole run.
    pub process_seconds: f64,
    pub wall_seconds: f64,
    pub workers: usize,
}

impl RunStats {
    pub fn add(&mut self, other: &RunStats) {
        self.run += other.run;
        self.reused += other.reused;
        self.retried += other.retried;
        self.processes += other.processes;
        self.process_seconds += other.process_seconds;
        self.wall_seconds += other.wall_seconds;
        self.workers = self.workers.max(other.workers);
    }
}

/// What `run_points` needs besides the point count.
pub struct Plan<'a> {
    pub workers: usize,
    /// Points with the same group may share a process.
    pub group: &'a dyn Fn(usize) -> usize,
    /// Relative cost of a point's run, by which first attempts are split over the workers.
    pub cost: &'a dyn Fn(usize) -> f64,
    /// The run key of a point at a try.
    pub key: &'a dyn Fn(usize, Try) -> Result<String>,
    /// Folder of stored points; None runs every point and stores nothing.
    pub store: Option<&'a Path>,
    /// The job of one process for points with their tries, given the round and the
    /// process's number in it; `run_points` fills in its keys and store.
    pub make_job: &'a dyn Fn(&[(usize, Try)], usize, usize) -> Result<Job>,
    /// Failures that the measures alone do not show (an output that has not settled).
    pub judge: &'a dyn Fn(usize, &PointMeasures) -> Result<Vec<(String, String)>>,
}

/// Runs `count` points with their retries on `plan.workers` processes at a time.
///
/// Every point at every try has its own key; a point whose measures are stored under its
/// key is not run again, whatever process, worker count or request stored it. The points
/// that remain go into one queue over all workers: first attempts are split into processes
/// by group (`first_processes`), and each retry runs in a process of its own.
/// A point whose measures fail, or whom `judge` fails, is run again with a doubled window; a
/// point whose transient ngspice stopped on its time step, with its largest step halved and
/// then quartered, because a longer window follows the same path to the same stop; each at
/// most RETRIES times. A point that a stop before it left unfinished runs again in a new
/// process as a first attempt.
pub fn run_points(count: usize, plan: &Plan) -> Result<(Vec<PointOutcome>, RunStats)> {
    #[derive(Clone, Copy)]
    struct State {
        tried: Try,
        widened: usize,
        halved: usize,
    }
    let started = std::time::Instant::now();
    let mut stats = RunStats { workers: plan.workers.max(1), ..RunStats::default() };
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
        let mut measured: Vec<(usize, PointMeasures)> = Vec::new();
        let mut keys: BTreeMap<usize, String> = BTreeMap::new();
        let mut to_run = Vec::new();
        for &index in &due {
            let key = (plan.key)(index, states[index].tried)?;
            let stored = match plan.store {
                Some(store) => stored_point(store, &key)?,
                None => None,
            };
            match stored {
                Some(point) if !point.not_reached && point.tried == states[index].tried => {
                    stats.reused += 1;
                    measured.push((index, point));
                }
                _ => to_run.push(index),
            }
            keys.insert(index, key);
        }
        let (first, retried): (Vec<usize>, Vec<usize>) =
            to_run.iter().partition(|&&index| states[index].tried == Try::FIRST);
        let mut processes = first_processes(&first, plan.group, plan.cost, plan.workers);
        processes.extend(retried.into_iter().map(|index| vec![index]));
        let mut jobs = Vec::new();
        for (number, process) in processes.iter().enumerate() {
            let points: Vec<(usize, Try)> = process.iter().map(|&index| (index, states[index].tried)).collect();
            let mut job = (plan.make_job)(&points, round, number)?;
            job.keys = process.iter().map(|index| keys[index].clone()).collect();
            job.store = plan.store.map(Path::to_path_buf);
            jobs.push(job);
        }
        for (process, result) in processes.iter().zip(run_pool(jobs, plan.workers)?) {
            stats.processes += 1;
            stats.process_seconds += result.seconds;
            for (&index, point) in process.iter().zip(result.points) {
                if !point.not_reached {
                    stats.run += 1;
                }
                measured.push((index, point));
            }
        }
        measured.sort_by_key(|(index, _)| *index);
        let mut next = Vec::new();
        for (index, point) in measured {
            let state = &mut states[index];
            if point.not_reached {
                next.push(index);
                continue;
            }
            if let Some(line) = point.stopped {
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
            let mut failed = point.failed.clone();
            failed.extend((plan.judge)(index, &point)?);
            if !failed.is_empty() && state.widened < RETRIES {
                state.widened += 1;
                state.tried.window *= 2.0;
                next.push(index);
                continue;
            }
            outcomes[index] = Some(PointOutcome { values: point.values, failed, tried: state.tried });
        }
        due = next;
    }
    stats.retried = outcomes.iter().flatten().filter(|outcome| outcome.tried != Try::FIRST).count();
    stats.wall_seconds = started.elapsed().as_secs_f64();
    let outcomes = outcomes
        .into_iter()
        .enumerate()
        .map(|(index, outcome)| outcome.with_context(|| format!("point {} has no result", index)))
        .collect::<Result<Vec<_>>>()?;
    Ok((outcomes, stats))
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

/// Worker slots that every pool of the process draws on, once `share_workers` has set them:
/// requests that run side by side in threads of one process (the kit point and the held-out
/// views of `run --held-out`) then never run more ngspice processes at once than there are
/// slots, and a slot that one request leaves free is taken by the other.
struct Slots {
    total: usize,
    free: Mutex<usize>,
    freed: std::sync::Condvar,
}

impl Slots {
    fn new(total: usize) -> Slots {
        Slots { total, free: Mutex::new(total), freed: std::sync::Condvar::new() }
    }

    /// Waits for a free slot and takes it. The lock guards one count that every holder
    /// leaves whole, so a lock poisoned by a panicking thread is taken as it is.
    fn take(&self) -> Slot<'_> {
        let mut free = self.free.lock().unwrap_or_else(std::sync::PoisonError::into_inner);
        while *free == 0 {
            free = self.freed.wait(free).unwrap_or_else(std::sync::PoisonError::into_inner);
        }
        *free -= 1;
        Slot(self)
    }
}

static SHARED_SLOTS: std::sync::OnceLock<Slots> = std::sync::OnceLock::new();

/// Makes every later pool of this process share `count` worker slots. Fails when slots were
/// already shared with another count.
pub fn share_workers(count: usize) -> Result<()> {
    if count == 0 {
        bail!("the shared pool needs at least one worker");
    }
    let slots = SHARED_SLOTS.get_or_init(|| Slots::new(count));
    if slots.total != count {
        bail!("the shared pool already has {} workers", slots.total);
    }
    Ok(())
}

/// A taken slot, given back when dropped.
struct Slot<'a>(&'a Slots);

impl Drop for Slot<'_> {
    fn drop(&mut self) {
        let mut free = self.0.free.lock().unwrap_or_else(std::sync::PoisonError::into_inner);
        *free += 1;
        self.0.freed.notify_one();
    }
}

/// Runs jobs on a fixed pool of worker threads, one ngspice process each, taking them in
/// the order given, each worker in a shared slot when slots are shared. The results come
/// back in that order.
pub fn run_pool(jobs: Vec<Job>, workers: usize) -> Result<Vec<Measures>> {
    let total = jobs.len();
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<std::collections::VecDeque<_>>()));
    let (sender, receiver) = mpsc::channel();
    let mut handles = Vec::new();
    for _ in 0..workers.max(1).min(total.max(1)) {
        let queue = Arc::clone(&queue);
        let sender = sender.clone();
        handles.push(std::thread::spawn(move || loop {
            let slot = SHARED_SLOTS.get().map(Slots::take);
            let next = queue.lock().map(|mut queue| queue.pop_front()).unwrap_or(None);
            let Some((index, job)) = next else { break };
            let result = run_job(&job);
            drop(slot);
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
    fn a_poisoned_slot_count_still_caps() {
        use std::sync::atomic::{AtomicBool, Ordering};
        let slots = Arc::new(Slots::new(1));
        let poisoner = Arc::clone(&slots);
        let _ = std::thread::spawn(move || {
            let _held = poisoner.free.lock().unwrap();
            panic!("deliberate panic that poisons the lock");
        })
        .join();
        assert!(slots.free.is_poisoned());
        let first = slots.take();
        let taken = Arc::new(AtomicBool::new(false));
        let second = {
            let slots = Arc::clone(&slots);
            let taken = Arc::clone(&taken);
            std::thread::spawn(move || {
                let _slot = slots.take();
                taken.store(true, Ordering::SeqCst);
            })
        };
        std::thread::sleep(std::time::Duration::from_millis(200));
        assert!(!taken.load(Ordering::SeqCst), "a second slot was taken from a count of one");
        drop(first);
        second.join().unwrap();
        assert!(taken.load(Ordering::SeqCst));
        assert_eq!(*slots.free.lock().unwrap_or_else(std::sync::PoisonError::into_inner), 1);
    }

    #[test]
    fn shared_slots_cap_the_processes_of_two_pools() {
        use std::sync::atomic::{AtomicUsize, Ordering};
        let slots = Arc::new(Slots::new(2));
        let running = Arc::new(AtomicUsize::new(0));
        let most = Arc::new(AtomicUsize::new(0));
        let threads: Vec<_> = (0..6)
            .map(|_| {
                let (slots, running, most) = (Arc::clone(&slots), Arc::clone(&running), Arc::clone(&most));
                std::thread::spawn(move || {
                    for _ in 0..3 {
                        let _slot = slots.take();
                        let now = running.fetch_add(1, Ordering::SeqCst) + 1;
                        most.fetch_max(now, Ordering::SeqCst);
                        std::thread::sleep(std::time::Duration::from_millis(5));
                        running.fetch_sub(1, Ordering::SeqCst);
                    }
                })
            })
            .collect();
        for thread in threads {
            thread.join().unwrap();
        }
        // six threads wanted a slot at once; two ran at a time, and every slot came back
        assert_eq!(most.load(Ordering::SeqCst), 2);
        assert_eq!(*slots.free.lock().unwrap(), 2);
        assert!(share_workers(0).is_err());
    }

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
