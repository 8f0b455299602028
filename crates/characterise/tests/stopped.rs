//! Transients that ngspice stops on its time step, on the small decks of
//! tests/cases/stop/: a stop at the first and at the last of three points, a stop that
//! ends the process, a stop that the halved step clears, a stop on every retry (the table
//! is not written), a missed window, and ngspice crashing outright (the run fails). Then a
//! leading request on a pool that another request already uses: its processes and its
//! retries go ahead of the other's, and its halved and quartered steps run side by side.

use std::cell::RefCell;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::Result;
use characterise::config::ArcSpec;
use characterise::flow::arc_tables;
use characterise::run::{cache_key, run_points, Job, Plan, PointOutcome, Pool, Try};

/// Largest step of a first attempt, and window end; a deck's largest step follows its window.
const LARGEST: f64 = 1e-10;
const WINDOW: f64 = 5e-9;

#[derive(Clone, Copy)]
struct Spec {
    /// The point's transient stops while its largest step exceeds this.
    stop_above: f64,
    /// Time of the measure.
    at: f64,
    /// Control line after the measure.
    after: After,
}

#[derive(Clone, Copy, PartialEq)]
enum After {
    Nothing,
    Quit,
    Crash,
    /// Waits until the gate file of the run exists.
    Gate,
}

const RUNS: Spec = Spec { stop_above: 1.0, at: 4e-9, after: After::Nothing };
/// Stops at the first step (1e-10 s) and runs at the halved one (5e-11 s).
const CLEARS_AT_HALF: Spec = Spec { stop_above: 7.5e-11, ..RUNS };
const ALWAYS_STOPS: Spec = Spec { stop_above: 0.0, ..RUNS };

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/stop").join(name)
}

fn read(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn deck(specs: &[Spec], chosen: &[(usize, Try)]) -> Result<String> {
    gated_deck(specs, chosen, None)
}

fn gated_deck(specs: &[Spec], chosen: &[(usize, Try)], gate: Option<&Path>) -> Result<String> {
    let point = read("point.sp");
    let mut blocks = Vec::new();
    for (position, &(index, tried)) in chosen.iter().enumerate() {
        let spec = specs[index];
        let after = match spec.after {
            After::Nothing => String::new(),
            After::Quit => "quit".to_string(),
            After::Crash => format!("shell sh {}", case("crash.sh").display()),
            After::Gate => {
                let gate = gate.expect("a gated point needs a gate file");
                format!("shell sh -c 'while [ ! -e {} ]; do sleep 0.01; done'", gate.display())
            }
        };
        let fields: BTreeMap<String, String> = [
            ("index", position.to_string()),
            ("tmax", format!("{:e}", LARGEST * tried.window * tried.step)),
            ("stop_above", format!("{:e}", spec.stop_above)),
            ("tstop", format!("{:e}", WINDOW * tried.window)),
            ("at", format!("{:e}", spec.at)),
            ("after", after),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
        blocks.push(spice::deck::fill(&point, &fields)?);
    }
    let fields: BTreeMap<String, String> = [("points".to_string(), blocks.join("\n"))].into_iter().collect();
    spice::deck::fill(&read("frame.sp"), &fields)
}

/// The processes of a run: round, then each point with its try.
type Calls = Vec<(usize, Vec<(usize, Try)>)>;

fn run(name: &str, specs: &[Spec]) -> (Result<Vec<PointOutcome>>, Calls) {
    let folder = std::env::temp_dir().join(format!("ark_stopped_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let calls = RefCell::new(Vec::new());
    let make_job = |chosen: &[(usize, Try)], round: usize, number: usize| -> Result<Job> {
        calls.borrow_mut().push((round, chosen.to_vec()));
        Ok(Job {
            folder: folder.join(format!("round{}_{}", round, number)),
            deck: deck(specs, chosen)?,
            expected: vec!["vm".to_string()],
            tries: chosen.iter().map(|&(_, tried)| tried).collect(),
            keys: Vec::new(),
            store: None,
        })
    };
    let key = |index: usize, tried: Try| cache_key(&deck(specs, &[(index, tried)])?, &[], &[], "ngspice-test");
    let judge = |_: usize, _: &characterise::run::PointMeasures| Ok(Vec::new());
    let group = |_: usize| 0;
    let cost = |_: usize| 1.0;
    // every point in one process at first (one group on one worker stays whole), and
    // nothing stored, so that each case runs afresh
    let plan = Plan { workers: 1, group: &group, cost: &cost, key: &key, store: None, make_job: &make_job, judge: &judge, lead: false, pool: None };
    let result = run_points(specs.len(), &plan).map(|(outcomes, _)| outcomes);
    let _ = std::fs::remove_dir_all(&folder);
    (result, calls.into_inner())
}

const FIRST: Try = Try::FIRST;
const HALF: Try = Try { window: 1.0, step: 0.5 };
const QUARTER: Try = Try { window: 1.0, step: 0.25 };

fn assert_ran(outcome: &PointOutcome, tried: Try) {
    assert!(outcome.failed.is_empty(), "{:?}", outcome.failed);
    assert_eq!(outcome.tried, tried);
    // m is half of a, which is 1 V from 2.1 ns on
    assert!((outcome.values["vm"] - 0.5).abs() < 1e-6, "{:?}", outcome.values);
}

#[test]
fn a_stop_at_the_first_point_is_cleared_by_the_halved_step() {
    let (result, calls) = run("first", &[CLEARS_AT_HALF, RUNS, RUNS]);
    let outcomes = result.unwrap();
    assert_ran(&outcomes[0], HALF);
    assert_ran(&outcomes[1], FIRST);
    assert_ran(&outcomes[2], FIRST);
    // ngspice 45 goes on after a stop, so only the stopped point runs again
    assert_eq!(calls, vec![(0, vec![(0, FIRST), (1, FIRST), (2, FIRST)]), (1, vec![(0, HALF)])]);
}

#[test]
fn a_stop_at_the_last_point_is_cleared_by_the_halved_step() {
    // ngspice exits with 1 when the last transient of its deck stopped
    let (result, calls) = run("last", &[RUNS, RUNS, CLEARS_AT_HALF]);
    let outcomes = result.unwrap();
    assert_ran(&outcomes[0], FIRST);
    assert_ran(&outcomes[1], FIRST);
    assert_ran(&outcomes[2], HALF);
    assert_eq!(calls[1], (1, vec![(2, HALF)]));
}

#[test]
fn points_that_a_stop_left_unrun_run_again_as_first_attempts() {
    let stops_and_quits = Spec { after: After::Quit, ..CLEARS_AT_HALF };
    let (result, calls) = run("unrun", &[stops_and_quits, RUNS, RUNS]);
    let outcomes = result.unwrap();
    assert_ran(&outcomes[0], HALF);
    assert_ran(&outcomes[1], FIRST);
    assert_ran(&outcomes[2], FIRST);
    assert_eq!(
        calls,
        vec![(0, vec![(0, FIRST), (1, FIRST), (2, FIRST)]), (1, vec![(1, FIRST), (2, FIRST)]), (1, vec![(0, HALF)])]
    );
}

fn arc() -> ArcSpec {
    ArcSpec {
        pin: "PAD".into(),
        related_pin: "OUT".into(),
        timing_type: "combinational".into(),
        timing_sense: "positive_unate".into(),
        when: "!OE_N".into(),
        side: None,
        grid: None,
    }
}

#[test]
fn a_stop_on_every_retry_leaves_the_table_unwritten() {
    let (result, calls) = run("always", &[RUNS, ALWAYS_STOPS, RUNS]);
    let outcomes = result.unwrap();
    let stopped = &outcomes[1];
    assert_eq!(stopped.tried, QUARTER);
    assert_eq!(stopped.failed.len(), 1);
    assert_eq!(stopped.failed[0].0, "transient");
    assert!(stopped.failed[0].1.contains("Timestep too small"), "{:?}", stopped.failed);
    assert_eq!(calls.len(), 3);

    let (mut failed, mut retried) = (Vec::new(), Vec::new());
    let table = arc_tables(&arc(), &[0.01], &[1.0, 2.0, 4.0], &["vm"], &outcomes, 1e-9, 1.0, &mut failed, &mut retried)
        .unwrap();
    assert!(table.is_none(), "a table with a stopped point was written");
    assert_eq!(failed.len(), 1);
    assert_eq!(failed[0].point, "slew 0.01 load 2");
    assert!(failed[0].log_line.contains("Timestep too small"));
    assert_eq!(retried.len(), 1);
    assert_eq!(retried[0].tried, QUARTER);
}

#[test]
fn a_table_whose_points_ran_is_written() {
    let (result, _) = run("clean", &[RUNS, CLEARS_AT_HALF, RUNS]);
    let outcomes = result.unwrap();
    let (mut failed, mut retried) = (Vec::new(), Vec::new());
    let table = arc_tables(&arc(), &[0.01], &[1.0, 2.0, 4.0], &["vm"], &outcomes, 1e-9, 1.0, &mut failed, &mut retried)
        .unwrap()
        .expect("the table is written");
    assert!(failed.is_empty());
    assert_eq!(retried.len(), 1);
    assert_eq!(retried[0].tried, HALF);
    // 0.5 (volts here) over a time unit of 1e-9
    assert!((table.tables["vm"][0][1] - 0.5e9).abs() < 1e-3);
}

#[test]
fn a_missed_window_doubles_the_window_and_keeps_the_step() {
    let late = Spec { at: 6e-9, ..RUNS };
    let (result, calls) = run("window", &[late]);
    let outcomes = result.unwrap();
    assert_ran(&outcomes[0], Try { window: 2.0, step: 1.0 });
    assert_eq!(calls.len(), 2);
}

#[test]
fn ngspice_crashing_fails_the_run() {
    let crash = Spec { after: After::Crash, ..RUNS };
    let (result, _) = run("crash", &[RUNS, crash, RUNS]);
    let error = format!("{:#}", result.unwrap_err());
    assert!(error.contains("signal"), "{}", error);
}

// A LEADING REQUEST BESIDE ANOTHER ON ONE POOL

/// Runs `specs` on `pool`, one process a point, with folders named after `name`; calls
/// `made` with each process's number as it is queued.
fn run_request(
    work: &Path,
    name: &str,
    specs: &[Spec],
    lead: bool,
    pool: &Pool,
    gate: &Path,
    made: &(dyn Fn(usize) + Sync),
) -> Result<Vec<PointOutcome>> {
    let make_job = |chosen: &[(usize, Try)], round: usize, number: usize| -> Result<Job> {
        let job = Job {
            folder: work.join(format!("{}_round{}_{}", name, round, number)),
            deck: gated_deck(specs, chosen, Some(gate))?,
            expected: vec!["vm".to_string()],
            tries: chosen.iter().map(|&(_, tried)| tried).collect(),
            keys: Vec::new(),
            store: None,
        };
        made(number);
        Ok(job)
    };
    let key = |index: usize, tried: Try| cache_key(&gated_deck(specs, &[(index, tried)], Some(gate))?, &[], &[], "ngspice-test");
    let judge = |_: usize, _: &characterise::run::PointMeasures| Ok(Vec::new());
    let group = |index: usize| index;
    let cost = |_: usize| 1.0;
    let plan =
        Plan { workers: 1, group: &group, cost: &cost, key: &key, store: None, make_job: &make_job, judge: &judge, lead, pool: Some(pool) };
    run_points(specs.len(), &plan).map(|(outcomes, _)| outcomes)
}

/// The other request starts first on a pool of one worker, and its first process waits at
/// a gate until the leading request has queued its processes. Returns the run folders in
/// the order their processes started, and the leading request's outcomes.
fn beside(name: &str, lead_specs: &[Spec]) -> (Vec<String>, Vec<PointOutcome>) {
    let work = std::env::temp_dir().join(format!("ark_stopped_beside_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).unwrap();
    let gate = work.join("gate");
    let pool = Pool::new(1);
    let other_specs = [Spec { after: After::Gate, ..RUNS }, RUNS, RUNS, RUNS];
    let lead_outcomes = Mutex::new(None);
    std::thread::scope(|scope| {
        let other = scope.spawn(|| run_request(&work, "other", &other_specs, false, &pool, &gate, &|_| {}));
        while pool.started().is_empty() {
            std::thread::sleep(std::time::Duration::from_millis(5));
        }
        // the gate opens once the leading request has queued its last first attempt
        let last = lead_specs.len() - 1;
        let open = |number: usize| {
            if number == last {
                std::fs::write(&gate, "").unwrap();
            }
        };
        *lead_outcomes.lock().unwrap() = Some(run_request(&work, "lead", lead_specs, true, &pool, &gate, &open).unwrap());
        other.join().unwrap().unwrap();
    });
    let started = pool.started().iter().map(|folder| folder.file_name().unwrap().to_string_lossy().to_string()).collect();
    drop(pool);
    std::fs::remove_dir_all(&work).unwrap();
    (started, lead_outcomes.into_inner().unwrap().unwrap())
}

#[test]
fn a_leading_request_and_its_retry_go_ahead_of_queued_work() {
    let (started, outcomes) = beside("retry", &[CLEARS_AT_HALF, RUNS, RUNS]);
    // the stopped point's halved step (process 3) goes ahead of the lead's own first
    // attempts too; its quartered step (process 4) is withdrawn once the halved one ran
    let expected = [
        "other_round0_0",
        "lead_round0_0",
        "lead_round1_3",
        "lead_round0_1",
        "lead_round0_2",
        "other_round0_1",
        "other_round0_2",
        "other_round0_3",
    ];
    assert_eq!(started, expected);
    assert_ran(&outcomes[0], HALF);
    assert_ran(&outcomes[1], FIRST);
}

#[test]
fn the_quartered_step_stands_when_the_halved_one_stops_too() {
    // stops at 1e-10 and 5e-11 s, runs at 2.5e-11 s
    let twice = Spec { stop_above: 3e-11, ..RUNS };
    let (started, outcomes) = beside("twice", &[twice, RUNS]);
    let expected =
        ["other_round0_0", "lead_round0_0", "lead_round1_2", "lead_round1_3", "lead_round0_1", "other_round0_1", "other_round0_2", "other_round0_3"];
    assert_eq!(started, expected);
    assert_ran(&outcomes[0], QUARTER);
}

#[test]
fn a_leading_point_that_always_stops_fails_at_its_quartered_step() {
    let (_, outcomes) = beside("always", &[ALWAYS_STOPS]);
    assert_eq!(outcomes[0].tried, QUARTER);
    assert_eq!(outcomes[0].failed[0].0, "transient");
}
