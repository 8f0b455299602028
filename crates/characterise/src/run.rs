use std::collections::{BTreeMap, BTreeSet};
use std::io::{BufRead, Write};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::mpsc;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use spice::measure::PointEnd;
use sha2::{Digest, Sha256};

use crate::pool::{Children, Finished, Held, Progress, Task};
pub use crate::pool::{lead_beside, run_pool, share_workers, shared_pool, Hold, Pool};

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
    run_job_in(job, None)
}

/// `run_job` with its ngspice process registered in a pool's `Children`, so that a
/// cancelled pool can end it.
pub(crate) fn run_job_in(job: &Job, children: Option<&Children>) -> Result<Measures> {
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
    let child = {
        let mut command = Command::new("ngspice");
        command
            .args(["-b", "deck.sp"])
            .current_dir(&job.folder)
            .env("OMP_NUM_THREADS", "1")
            .stdout(writer.try_clone()?)
            .stderr(writer);
        Held::start(command, children)?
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
            child.kill_and_wait();
            return Err(error.context(format!("reading ngspice's output in {}", job.folder.display())));
        }
    };
    let status = child.wait().context("waiting for ngspice")?;
    if children.is_some_and(Children::cancelled) {
        bail!("ngspice in {} was ended, because its pool was cancelled", job.folder.display());
    }
    let seconds = started.elapsed().as_secs_f64();
    if status.code().is_none() {
        bail!("ngspice ended on a signal in {} ({})", job.folder.display(), status);
    }
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("could not find a valid modelname") || lower.starts_with("error on line") || lower.contains("could not find include file") {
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
    /// The job of one process for points with their tries, given the depth of their attempts
    /// (0 for the first processes, one more than the process whose result asked for them)
    /// and the process's number in the request; `run_points` fills in its keys and store.
    pub make_job: &'a dyn Fn(&[(usize, Try)], usize, usize) -> Result<Job>,
    /// Failures that the measures alone do not show (an output that has not settled).
    pub judge: &'a dyn Fn(usize, &PointMeasures) -> Result<Vec<(String, String)>>,
    /// The request leads: its processes start ahead of every other request's in the pool,
    /// and a point that ngspice stopped on its time step runs its halved and quartered steps
    /// side by side.
    pub lead: bool,
    /// The pool to run on. None takes the shared pool once `share_workers` has made it, and
    /// otherwise a pool of `workers` for this call alone.
    pub pool: Option<&'a Pool>,
}

#[derive(Clone)]
struct State {
    tried: Try,
    widened: usize,
    halved: usize,
    /// The quartered step of a leading point, running beside the halved one, and its
    /// result if it came in first.
    spare: Option<Try>,
    spare_result: Option<PointMeasures>,
    /// The process that runs the spare step.
    spare_process: Option<usize>,
}

/// An attempt to launch: point, try, and depth.
type Attempt = (usize, Try, usize);

/// One `run_points` call on its pool.
struct Request<'a> {
    plan: &'a Plan<'a>,
    pool: &'a Pool,
    id: u64,
    states: Vec<State>,
    outcomes: Vec<Option<PointOutcome>>,
    stats: RunStats,
    sender: mpsc::Sender<Finished>,
    receiver: mpsc::Receiver<Finished>,
    /// Points of each process in the pool, by process number, with their depth.
    running: BTreeMap<usize, (Vec<usize>, usize)>,
    made: usize,
    /// Results to settle, from the store or from a finished process.
    ready: std::collections::VecDeque<(usize, PointMeasures, usize)>,
    progress: Progress,
}

impl Request<'_> {
    fn stored(&self, index: usize, tried: Try) -> Result<Option<PointMeasures>> {
        let Some(store) = self.plan.store else { return Ok(None) };
        let key = (self.plan.key)(index, tried)?;
        Ok(stored_point(store, &key)?.filter(|point| !point.not_reached && point.tried == tried))
    }

    /// Takes stored results as they are, and queues the rest: first attempts split into
    /// processes by group, each retry in a process of its own.
    fn launch(&mut self, wanted: Vec<Attempt>) -> Result<()> {
        let limit = 1 + self.outcomes.len() * (2 * RETRIES + 1);
        let mut first: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        let mut retries = Vec::new();
        let mut keys: BTreeMap<(usize, usize), String> = BTreeMap::new();
        for (index, tried, depth) in wanted {
            // Every process finishes or advances its first point, so no point goes deeper.
            if depth > limit {
                bail!("point {} was still due after {} attempts in turn", index, limit);
            }
            let key = (self.plan.key)(index, tried)?;
            let stored = match self.plan.store {
                Some(store) => stored_point(store, &key)?,
                None => None,
            };
            match stored {
                Some(point) if !point.not_reached && point.tried == tried => {
                    self.stats.reused += 1;
                    self.ready.push_back((index, point, depth));
                }
                _ if tried == Try::FIRST => {
                    keys.insert((index, depth), key);
                    first.entry(depth).or_default().push(index);
                }
                _ => retries.push((index, tried, depth, key)),
            }
        }
        for (depth, indices) in first {
            for process in first_processes(&indices, self.plan.group, self.plan.cost, self.plan.workers) {
                let points: Vec<(usize, Try)> = process.iter().map(|&index| (index, Try::FIRST)).collect();
                let keys = process.iter().map(|&index| keys[&(index, depth)].clone()).collect();
                self.submit(&points, keys, depth, true)?;
            }
        }
        for (index, tried, depth, key) in retries {
            let number = self.submit(&[(index, tried)], vec![key], depth, false)?;
            if self.states[index].spare == Some(tried) {
                self.states[index].spare_process = Some(number);
            }
        }
        Ok(())
    }

    fn submit(&mut self, points: &[(usize, Try)], keys: Vec<String>, depth: usize, first: bool) -> Result<usize> {
        let number = self.made;
        self.made += 1;
        let mut job = (self.plan.make_job)(points, depth, number)?;
        job.keys = keys;
        job.store = self.plan.store.map(Path::to_path_buf);
        self.running.insert(number, (points.iter().map(|&(index, _)| index).collect(), depth));
        self.progress.launched += 1;
        let task = Task { request: self.id, lead: self.plan.lead, job, reply: self.sender.clone(), process: number };
        self.pool.submit(task, first);
        Ok(number)
    }

    /// Settles one result of a point, and returns the attempts that it asks for next.
    fn settle(&mut self, index: usize, point: PointMeasures, depth: usize) -> Result<Vec<Attempt>> {
        if self.outcomes[index].is_some() {
            return Ok(Vec::new());
        }
        let next = depth + 1;
        let mut state = self.states[index].clone();
        if point.tried != state.tried {
            // the quartered step of a leading point, in before the halved one
            if state.spare == Some(point.tried) && state.spare_result.is_none() {
                self.states[index].spare_result = Some(point);
            }
            return Ok(Vec::new());
        }
        let mut wanted = Vec::new();
        if point.not_reached {
            wanted.push((index, state.tried, next));
        } else if let Some(line) = point.stopped {
            if let Some(spare) = state.spare.take() {
                // the halved step stopped too, so the quartered one stands
                state.spare_process = None;
                state.tried = spare;
                state.halved += 1;
                if let Some(result) = state.spare_result.take() {
                    self.ready.push_front((index, result, depth));
                }
            } else if state.halved < RETRIES {
                state.halved += 1;
                state.tried.step /= 2.0;
                wanted.push((index, state.tried, next));
                if self.plan.lead && state.halved < RETRIES && self.stored(index, state.tried)?.is_none() {
                    let quarter = Try { step: state.tried.step / 2.0, ..state.tried };
                    state.spare = Some(quarter);
                    wanted.push((index, quarter, next));
                }
            } else {
                self.outcomes[index] = Some(PointOutcome {
                    values: BTreeMap::new(),
                    failed: vec![("transient".to_string(), line)],
                    tried: state.tried,
                });
            }
        } else {
            // this step ran, so it stands, and a quartered step beside it that has not
            // started is withdrawn
            if let Some(process) = state.spare_process.take() {
                if state.spare.is_some() && self.pool.withdraw_process(self.id, process) {
                    self.running.remove(&process);
                }
            }
            state.spare = None;
            state.spare_result = None;
            let mut failed = point.failed.clone();
            failed.extend((self.plan.judge)(index, &point)?);
            if !failed.is_empty() && state.widened < RETRIES {
                state.widened += 1;
                state.tried.window *= 2.0;
                wanted.push((index, state.tried, next));
            } else {
                self.outcomes[index] = Some(PointOutcome { values: point.values, failed, tried: state.tried });
            }
        }
        self.states[index] = state;
        Ok(wanted)
    }

    fn run(&mut self) -> Result<(Vec<PointOutcome>, RunStats)> {
        let started = std::time::Instant::now();
        let mut wanted: Vec<Attempt> = (0..self.outcomes.len()).map(|index| (index, Try::FIRST, 0)).collect();
        // The worker of a finished process takes no other process until this is dropped.
        let mut release: Option<mpsc::Sender<()>> = None;
        loop {
            loop {
                while let Some((index, point, depth)) = self.ready.pop_front() {
                    wanted.extend(self.settle(index, point, depth)?);
                }
                if wanted.is_empty() {
                    break;
                }
                // stored results come back through `ready`
                self.launch(std::mem::take(&mut wanted))?;
            }
            drop(release.take());
            if self.outcomes.iter().all(Option::is_some) {
                break;
            }
            if self.running.is_empty() {
                let due: Vec<usize> = (0..self.outcomes.len()).filter(|&index| self.outcomes[index].is_none()).collect();
                bail!("points {:?} have no result and no process runs for them", due);
            }
            let finished = self.receiver.recv().context("the worker pool ended")?;
            release = Some(finished.release);
            let (points, depth) =
                self.running.remove(&finished.process).context("a process that this request did not queue")?;
            let measures = finished.result?;
            self.stats.processes += 1;
            self.stats.process_seconds += measures.seconds;
            self.progress.done += 1;
            self.progress.points += points.len();
            self.progress.show();
            for (index, point) in points.into_iter().zip(measures.points) {
                if !point.not_reached {
                    self.stats.run += 1;
                }
                self.ready.push_back((index, point, depth));
            }
        }
        self.progress.finish();
        let outcomes = std::mem::take(&mut self.outcomes);
        self.stats.retried = outcomes.iter().flatten().filter(|outcome| outcome.tried != Try::FIRST).count();
        self.stats.wall_seconds = started.elapsed().as_secs_f64();
        let outcomes = outcomes
            .into_iter()
            .enumerate()
            .map(|(index, outcome)| outcome.with_context(|| format!("point {} has no result", index)))
            .collect::<Result<Vec<_>>>()?;
        Ok((outcomes, self.stats.clone()))
    }
}

/// Runs `count` points with their retries on the plan's pool.
///
/// Every point at every try has its own key; a point whose measures are stored under its
/// key is not run again, whatever process, worker count or request stored it. First
/// attempts are split into processes by group (`first_processes`), and each retry runs in
/// a process of its own, queued as soon as the process that asked for it has ended.
/// A point whose measures fail, or whom `judge` fails, is run again with a doubled window; a
/// point whose transient ngspice stopped on its time step, with its largest step halved and
/// then quartered, because a longer window follows the same path to the same stop; each at
/// most RETRIES times. A leading request runs the halved and quartered steps side by side,
/// and the halved step's result stands once it ran. A point that a stop before it left
/// unfinished runs again in a new process as a first attempt.
pub fn run_points(count: usize, plan: &Plan) -> Result<(Vec<PointOutcome>, RunStats)> {
    if count == 0 {
        return Ok((Vec::new(), RunStats { workers: plan.workers.max(1), ..RunStats::default() }));
    }
    let own;
    let pool = match plan.pool.or_else(|| shared_pool()) {
        Some(pool) => pool,
        None => {
            own = Pool::new(plan.workers);
            &own
        }
    };
    let (sender, receiver) = mpsc::channel();
    let mut request = Request {
        plan,
        pool,
        id: pool.request(),
        states: vec![State { tried: Try::FIRST, widened: 0, halved: 0, spare: None, spare_result: None, spare_process: None }; count],
        outcomes: vec![None; count],
        stats: RunStats { workers: plan.workers.max(1), ..RunStats::default() },
        sender,
        receiver,
        running: BTreeMap::new(),
        made: 0,
        ready: std::collections::VecDeque::new(),
        progress: Progress::new(),
    };
    let result = request.run();
    // a quartered step whose halved one stood, or what a failure left queued
    pool.withdraw(request.id);
    result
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
