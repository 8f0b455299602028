use std::collections::BTreeMap;
use std::io::{IsTerminal, Write};
use std::path::PathBuf;
use std::process::{Child, Command};
use std::sync::{mpsc, Arc, Condvar, Mutex, MutexGuard, PoisonError};

use anyhow::{bail, Context, Result};

use crate::run::{run_job_in, Job, Measures};

/// Process counter on standard error: one line redrawn in place on a terminal, and in a log
/// only the finished count, on a line of its own.
pub(crate) struct Progress {
    pub(crate) launched: usize,
    pub(crate) done: usize,
    pub(crate) points: usize,
    terminal: bool,
}

impl Progress {
    pub(crate) fn new() -> Progress {
        Progress { launched: 0, done: 0, points: 0, terminal: std::io::stderr().is_terminal() }
    }

    fn line(&self) -> String {
        format!("processes {}/{}, points {}", self.done, self.launched, self.points)
    }

    pub(crate) fn show(&self) {
        if self.terminal {
            eprint!("\r{}\x1b[K", self.line());
            let _ = std::io::stderr().flush();
        }
    }

    pub(crate) fn finish(&self) {
        match (self.terminal, self.done) {
            (_, 0) => {}
            (true, _) => eprintln!(),
            (false, _) => eprintln!("{}", self.line()),
        }
    }
}

// ORDERED POOL

/// Where a queued process stands: a leading request's processes first, then retries ahead
/// of first attempts, then by arrival.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Place {
    rank: u8,
    first: bool,
    arrival: u64,
}

impl Place {
    fn new(lead: bool, first: bool, arrival: u64) -> Place {
        Place { rank: u8::from(!lead), first, arrival }
    }
}

pub(crate) struct Task {
    pub(crate) request: u64,
    pub(crate) lead: bool,
    pub(crate) job: Job,
    pub(crate) reply: mpsc::Sender<Finished>,
    pub(crate) process: usize,
}

/// A process's result. Its worker takes no other process until `release` is dropped, so
/// that whatever the request queues in answer goes ahead of what is already waiting.
pub(crate) struct Finished {
    pub(crate) process: usize,
    pub(crate) result: Result<Measures>,
    pub(crate) release: mpsc::Sender<()>,
}

#[derive(Default)]
struct Queue {
    waiting: BTreeMap<Place, Task>,
    arrivals: u64,
    requests: u64,
    lead_running: usize,
    holds: usize,
    closed: bool,
    /// Workers that may run a process at once (`Pool::set_limit`), and those that do.
    limit: usize,
    busy: usize,
    /// Workers given to processes run outside the queue (`Pool::reserve`).
    reserved: usize,
}

impl Queue {
    /// The process that the next free worker takes. While a leading request holds the pool
    /// and has nothing running or queued (between its capacitances and its timing points),
    /// nothing else starts, because its next processes are about to come.
    fn next(&self) -> Option<Place> {
        if self.busy >= self.limit.saturating_sub(self.reserved).max(1) {
            return None;
        }
        let (&place, task) = self.waiting.first_key_value()?;
        let between = self.holds > 0 && self.lead_running == 0 && !self.waiting.values().any(|task| task.lead);
        if !task.lead && between {
            return None;
        }
        Some(place)
    }
}

#[derive(Default)]
struct Registry {
    cancelled: bool,
    next: u64,
    running: BTreeMap<u64, Child>,
}

/// The ngspice processes that a pool's workers run, so that a cancelled pool can end them.
#[derive(Default)]
pub(crate) struct Children(Mutex<Registry>);

impl Children {
    pub(crate) fn cancelled(&self) -> bool {
        lock(&self.0).cancelled
    }

    fn cancel(&self) {
        let mut registry = lock(&self.0);
        registry.cancelled = true;
        for child in registry.running.values_mut() {
            let _ = child.kill();
        }
    }
}

/// An ngspice process, held in a pool's registry while it runs when there is one.
pub(crate) enum Held<'a> {
    Own(Child),
    Registered(&'a Children, u64),
}

impl<'a> Held<'a> {
    pub(crate) fn start(mut command: Command, children: Option<&'a Children>) -> Result<Held<'a>> {
        let Some(children) = children else {
            return Ok(Held::Own(command.spawn().context("starting ngspice")?));
        };
        let mut registry = lock(&children.0);
        if registry.cancelled {
            bail!("the worker pool was cancelled");
        }
        let child = command.spawn().context("starting ngspice")?;
        let id = registry.next;
        registry.next += 1;
        registry.running.insert(id, child);
        Ok(Held::Registered(children, id))
    }

    fn take(self) -> Result<Child> {
        match self {
            Held::Own(child) => Ok(child),
            Held::Registered(children, id) => lock(&children.0).running.remove(&id).context("an ngspice process left its registry"),
        }
    }

    pub(crate) fn wait(self) -> Result<std::process::ExitStatus> {
        self.take()?.wait().context("waiting for ngspice")
    }

    pub(crate) fn kill_and_wait(self) {
        if let Ok(mut child) = self.take() {
            let _ = child.kill();
            let _ = child.wait();
        }
    }
}

struct Shared {
    queue: Mutex<Queue>,
    changed: Condvar,
    started: Mutex<Vec<PathBuf>>,
    children: Children,
}

/// Every lock here guards state that each holder leaves whole, so a lock poisoned by a
/// panicking thread is taken as it is.
fn lock<T>(mutex: &Mutex<T>) -> MutexGuard<'_, T> {
    mutex.lock().unwrap_or_else(PoisonError::into_inner)
}

/// A fixed set of worker threads, each running one ngspice process at a time, that take
/// queued processes in one order (`Place`): every freed worker takes the first waiting one.
pub struct Pool {
    workers: usize,
    shared: Arc<Shared>,
    threads: Vec<std::thread::JoinHandle<()>>,
}

impl std::fmt::Debug for Pool {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(formatter, "Pool of {} workers", self.workers)
    }
}

/// Keeps the workers of a pool for a leading request while it is between two sets of
/// processes; see `Queue::next`.
pub struct Hold<'a>(&'a Pool);

/// One worker of a pool given to a process that runs outside its queue (a stress run of the
/// ageing), until the guard is dropped; see `Pool::reserve`.
pub struct Reserve<'a>(&'a Pool);

impl Drop for Reserve<'_> {
    fn drop(&mut self) {
        lock(&self.0.shared.queue).reserved -= 1;
        self.0.shared.changed.notify_all();
    }
}

impl Drop for Hold<'_> {
    fn drop(&mut self) {
        lock(&self.0.shared.queue).holds -= 1;
        self.0.shared.changed.notify_all();
    }
}

impl Pool {
    pub fn new(workers: usize) -> Pool {
        let shared = Arc::new(Shared {
            queue: Mutex::new(Queue { limit: workers.max(1), ..Queue::default() }),
            changed: Condvar::new(),
            started: Mutex::new(Vec::new()),
            children: Children::default(),
        });
        let threads = (0..workers.max(1))
            .map(|_| {
                let shared = Arc::clone(&shared);
                std::thread::spawn(move || work(&shared))
            })
            .collect();
        Pool { workers: workers.max(1), shared, threads }
    }

    pub fn workers(&self) -> usize {
        self.workers
    }

    /// Lets at most `count` workers (at least one, at most all) run a process at once from
    /// now on; those running beyond it finish first.
    pub fn set_limit(&self, count: usize) {
        lock(&self.shared.queue).limit = count.clamp(1, self.workers);
        self.shared.changed.notify_all();
    }

    /// Takes one worker from the queue until the guard is dropped, so that a process run
    /// outside the pool counts against its workers: from now on one fewer queued process runs
    /// at once (never fewer than one), and those running beyond that finish first.
    pub fn reserve(&self) -> Reserve<'_> {
        lock(&self.shared.queue).reserved += 1;
        Reserve(self)
    }

    /// Holds the pool for a leading request until the guard is dropped.
    pub fn hold(&self) -> Hold<'_> {
        lock(&self.shared.queue).holds += 1;
        Hold(self)
    }

    /// Run folders of the processes that the workers have started, in the order they started.
    pub fn started(&self) -> Vec<PathBuf> {
        lock(&self.shared.started).clone()
    }

    /// Ends every running ngspice process of the pool and fails every queued and later one.
    pub fn cancel(&self) {
        self.shared.children.cancel();
        let drained = std::mem::take(&mut lock(&self.shared.queue).waiting);
        for task in drained.into_values() {
            fail_task(task, "the worker pool was cancelled before it started");
        }
    }

    pub(crate) fn request(&self) -> u64 {
        let mut queue = lock(&self.shared.queue);
        queue.requests += 1;
        queue.requests
    }

    pub(crate) fn submit(&self, task: Task, first: bool) {
        if self.shared.children.cancelled() {
            fail_task(task, "the worker pool was cancelled");
            return;
        }
        let mut queue = lock(&self.shared.queue);
        queue.arrivals += 1;
        let place = Place::new(task.lead, first, queue.arrivals);
        queue.waiting.insert(place, task);
        drop(queue);
        self.shared.changed.notify_all();
    }

    /// Drops the queued processes of a request that needs them no more.
    pub(crate) fn withdraw(&self, request: u64) {
        lock(&self.shared.queue).waiting.retain(|_, task| task.request != request);
    }

    /// Drops one queued process; false when it has started already.
    pub(crate) fn withdraw_process(&self, request: u64, process: usize) -> bool {
        let mut queue = lock(&self.shared.queue);
        let before = queue.waiting.len();
        queue.waiting.retain(|_, task| task.request != request || task.process != process);
        queue.waiting.len() < before
    }
}

fn fail_task(task: Task, why: &str) {
    let (release, _) = mpsc::channel();
    let result = Err(anyhow::anyhow!("{}: {}", why, task.job.folder.display()));
    let _ = task.reply.send(Finished { process: task.process, result, release });
}

impl Drop for Pool {
    fn drop(&mut self) {
        lock(&self.shared.queue).closed = true;
        self.shared.changed.notify_all();
        for thread in self.threads.drain(..) {
            let _ = thread.join();
        }
    }
}

fn work(shared: &Shared) {
    loop {
        let task = {
            let mut queue = lock(&shared.queue);
            loop {
                if let Some(task) = queue.next().and_then(|place| queue.waiting.remove(&place)) {
                    if task.lead {
                        queue.lead_running += 1;
                    }
                    queue.busy += 1;
                    break task;
                }
                if queue.closed && queue.waiting.is_empty() {
                    return;
                }
                queue = shared.changed.wait(queue).unwrap_or_else(PoisonError::into_inner);
            }
        };
        lock(&shared.started).push(task.job.folder.clone());
        let result = run_job_in(&task.job, Some(&shared.children));
        if task.lead {
            lock(&shared.queue).lead_running -= 1;
        }
        let (release, released) = mpsc::channel();
        if task.reply.send(Finished { process: task.process, result, release }).is_ok() {
            // Err once the request has settled the result and dropped it
            let _ = released.recv();
        }
        lock(&shared.queue).busy -= 1;
        shared.changed.notify_all();
    }
}

static SHARED_POOL: std::sync::OnceLock<Pool> = std::sync::OnceLock::new();

/// Makes every later request of this process run on one pool of `count` workers, and
/// returns it: requests that run side by side in threads of one process (the kit point and
/// the held-out views of `run --held-out`) then never run more ngspice processes at once
/// than there are workers, in one order. Fails when the pool was made with another count.
pub fn share_workers(count: usize) -> Result<&'static Pool> {
    if count == 0 {
        bail!("the shared pool needs at least one worker");
    }
    let pool = SHARED_POOL.get_or_init(|| Pool::new(count));
    if pool.workers != count {
        bail!("the shared pool already has {} workers", pool.workers);
    }
    Ok(pool)
}

/// The shared pool, once `share_workers` has made it.
pub fn shared_pool() -> Option<&'static Pool> {
    SHARED_POOL.get()
}

/// Runs `lead` on this thread beside `rest` on another. A failure of `lead` cancels `pool`,
/// which ends every ngspice process of `rest` and fails its queued ones, and is returned
/// once `rest` has stopped, without waiting for its work.
pub fn lead_beside(pool: &Pool, lead: impl FnOnce() -> Result<()>, rest: impl FnOnce() -> Result<()> + Send) -> Result<()> {
    std::thread::scope(|scope| {
        let rest = scope.spawn(rest);
        let led = lead();
        if led.is_err() {
            pool.cancel();
        }
        let rested = rest.join().map_err(|_| anyhow::anyhow!("the thread beside the leading request panicked"))?;
        match (led, rested) {
            (Ok(()), Ok(())) => Ok(()),
            (Err(error), _) => Err(error),
            (Ok(()), Err(error)) => Err(error),
        }
    })
}

/// Runs jobs on the shared pool, or on a pool of `workers` of their own, in the order given.
/// The results come back in that order.
pub fn run_pool(jobs: Vec<Job>, workers: usize) -> Result<Vec<Measures>> {
    let own;
    let pool = match SHARED_POOL.get() {
        Some(pool) => pool,
        None => {
            own = Pool::new(workers.min(jobs.len()));
            &own
        }
    };
    let total = jobs.len();
    let request = pool.request();
    let (sender, receiver) = mpsc::channel();
    for (process, job) in jobs.into_iter().enumerate() {
        pool.submit(Task { request, lead: false, job, reply: sender.clone(), process }, true);
    }
    drop(sender);
    let mut results: Vec<Option<Result<Measures>>> = (0..total).map(|_| None).collect();
    let mut progress = Progress::new();
    progress.launched = total;
    for finished in receiver.iter().take(total) {
        progress.done += 1;
        progress.show();
        results[finished.process] = Some(finished.result);
    }
    progress.finish();
    results
        .into_iter()
        .enumerate()
        .map(|(index, result)| result.with_context(|| format!("job {} never finished", index))?)
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::run::Try;

    fn task(lead: bool, process: usize, reply: &mpsc::Sender<Finished>) -> Task {
        let job = Job {
            folder: PathBuf::from(format!("process{}", process)),
            deck: String::new(),
            expected: Vec::new(),
            tries: vec![Try::FIRST],
            keys: Vec::new(),
            store: None,
        };
        Task { request: 1, lead, job, reply: reply.clone(), process }
    }

    fn queue(tasks: Vec<(Task, bool)>) -> Queue {
        let mut queue = Queue { limit: 8, ..Queue::default() };
        for (task, first) in tasks {
            queue.arrivals += 1;
            let place = Place::new(task.lead, first, queue.arrivals);
            queue.waiting.insert(place, task);
        }
        queue
    }

    fn next_process(queue: &Queue) -> Option<usize> {
        queue.next().map(|place| queue.waiting[&place].process)
    }

    #[test]
    fn the_lead_goes_first_then_retries_then_arrival() {
        let (reply, _receiver) = mpsc::channel();
        // other first, other retry, lead first, lead retry, in that arrival order
        let mut waiting = queue(vec![
            (task(false, 0, &reply), true),
            (task(false, 1, &reply), false),
            (task(true, 2, &reply), true),
            (task(true, 3, &reply), false),
        ]);
        let mut order = Vec::new();
        while let Some(place) = waiting.next() {
            order.push(waiting.waiting.remove(&place).map(|task| task.process));
        }
        assert_eq!(order, vec![Some(3), Some(2), Some(1), Some(0)]);

        // the same, arriving the other way round
        let mut waiting = queue(vec![
            (task(true, 3, &reply), false),
            (task(true, 2, &reply), true),
            (task(false, 1, &reply), false),
            (task(false, 0, &reply), true),
        ]);
        let mut order = Vec::new();
        while let Some(place) = waiting.next() {
            order.push(waiting.waiting.remove(&place).map(|task| task.process));
        }
        assert_eq!(order, vec![Some(3), Some(2), Some(1), Some(0)]);
    }

    #[test]
    fn a_held_pool_starts_nothing_else_while_the_lead_is_between_sets() {
        let (reply, _receiver) = mpsc::channel();
        let mut waiting = queue(vec![(task(false, 0, &reply), true)]);
        assert_eq!(next_process(&waiting), Some(0));
        waiting.holds = 1;
        assert_eq!(next_process(&waiting), None, "the lead holds the pool and has nothing running");
        waiting.lead_running = 1;
        assert_eq!(next_process(&waiting), Some(0), "a lead process runs, so a free worker takes other work");
        waiting.lead_running = 0;
        let place = Place::new(true, true, 9);
        waiting.waiting.insert(place, task(true, 1, &reply));
        assert_eq!(next_process(&waiting), Some(1));
        waiting.holds = 0;
        waiting.waiting.remove(&place);
        assert_eq!(next_process(&waiting), Some(0));
        assert_eq!(next_process(&Queue { limit: 8, ..Queue::default() }), None);
    }

    #[test]
    fn a_limited_pool_starts_no_more_than_its_limit() {
        let (reply, _receiver) = mpsc::channel();
        let mut waiting = queue(vec![(task(true, 0, &reply), true), (task(false, 1, &reply), true)]);
        waiting.limit = 7;
        waiting.busy = 6;
        assert_eq!(next_process(&waiting), Some(0));
        waiting.busy = 7;
        assert_eq!(next_process(&waiting), None, "a lead process waits for the limit too");
        waiting.busy = 8;
        assert_eq!(next_process(&waiting), None);

        let pool = Pool::new(8);
        pool.set_limit(0);
        assert_eq!(lock(&pool.shared.queue).limit, 1);
        pool.set_limit(20);
        assert_eq!(lock(&pool.shared.queue).limit, 8);
        pool.set_limit(7);
        assert_eq!(lock(&pool.shared.queue).limit, 7);
    }

    #[test]
    fn a_reserved_worker_counts_against_the_limit_until_it_is_given_back() {
        let (reply, _receiver) = mpsc::channel();
        let mut waiting = queue(vec![(task(false, 0, &reply), true)]);
        waiting.limit = 8;
        waiting.busy = 6;
        waiting.reserved = 1;
        assert_eq!(next_process(&waiting), Some(0), "7 may run beside one reserved worker");
        waiting.busy = 7;
        assert_eq!(next_process(&waiting), None, "the reserved worker takes the eighth");
        waiting.reserved = 0;
        assert_eq!(next_process(&waiting), Some(0));
        // never fewer than one queued process, however many are reserved
        waiting.busy = 0;
        waiting.reserved = 9;
        assert_eq!(next_process(&waiting), Some(0));
        waiting.busy = 1;
        assert_eq!(next_process(&waiting), None);

        let pool = Pool::new(4);
        let first = pool.reserve();
        let second = pool.reserve();
        assert_eq!(lock(&pool.shared.queue).reserved, 2);
        drop(first);
        assert_eq!(lock(&pool.shared.queue).reserved, 1);
        drop(second);
        assert_eq!(lock(&pool.shared.queue).reserved, 0);
    }

    #[test]
    fn a_cancelled_pool_fails_what_is_queued_and_what_comes() {
        let pool = Pool::new(1);
        let hold = pool.hold();
        let (reply, receiver) = mpsc::channel();
        // held with nothing of the lead queued, so the worker leaves this one waiting
        pool.submit(task(false, 0, &reply), true);
        pool.cancel();
        pool.submit(task(false, 1, &reply), true);
        let mut failed: Vec<(usize, String)> =
            receiver.iter().take(2).map(|finished| (finished.process, format!("{:#}", finished.result.unwrap_err()))).collect();
        failed.sort();
        assert_eq!(failed.len(), 2);
        assert!(failed.iter().all(|(_, error)| error.contains("cancelled")), "{:?}", failed);
        assert!(pool.started().is_empty());
        drop(hold);
    }
}
