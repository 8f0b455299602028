//! Run keys of single points and one pool over all workers, on the RC pad
//! (tests/cases/rc_pad.sp) and on the small decks of tests/cases/stop/; the kit node
//! ahead of derated nodes on one pool, and a failed kit node that ends them at once.

use std::cell::RefCell;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::Result;
use characterise::config::{ArcSet, Modes, Sample};
use characterise::decks::Numerics;
use characterise::flow::{characterise_nodes, characterise_sample, NodeTables, Setup};
use characterise::pad::Pad;
use characterise::run::{cache_key, lead_beside, run_points, Job, Plan, Pool, RunStats, Try};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("sky130A")
}

fn sample(core: f64, loads: &str) -> Sample {
    Sample::from_str(&format!(
        "name = 'rc_pad'\nprocess = 'tt'\ncore = {}\nio = 3.30\ntemp = 25.0\nage = 0.0\nslews = [0.01, 0.2]\nloads = {}\n",
        core, loads
    ))
    .unwrap()
}

struct Rc {
    pad: Pad,
    modes: Modes,
    work: PathBuf,
}

impl Rc {
    fn new(name: &str) -> Rc {
        let kit = liberty::parse_file(&pdk().join("libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"))
            .unwrap();
        let header = liberty::header_facts(&kit).unwrap();
        let text = std::fs::read_to_string(root().join("tests/cases/rc_pad.sp")).unwrap();
        let pad = Pad::from_kit(&kit, header, &text, "sky130_fd_io__top_gpiov2").unwrap();
        let modes = Modes::load(&root().join("config/gpiov2_modes.toml")).unwrap();
        let work = std::env::temp_dir().join(format!("ark_point_keys_{}_{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&work);
        std::fs::create_dir_all(&work).unwrap();
        // a copy of the netlist, so that a test may change it at the same path
        std::fs::copy(root().join("tests/cases/rc_pad.sp"), work.join("rc_pad.sp")).unwrap();
        Rc { pad, modes, work }
    }

    /// The OUT to PAD arc, and the enable arc too if asked, with the OUT and PAD capacitances.
    fn arcs(enable: bool) -> ArcSet {
        let mut arcs = ArcSet::load(&root().join("config/arcs.toml")).unwrap();
        arcs.arc.retain(|arc| arc.related_pin == "OUT" || (enable && arc.timing_type == "three_state_enable"));
        for arc in arcs.arc.iter_mut() {
            arc.grid = None;
        }
        arcs.capacitance.retain(|cap| cap.pin == "OUT" || cap.pin == "PAD");
        arcs
    }

    fn run(&self, arcs: &ArcSet, samples: &[Sample], jobs: usize) -> (Vec<NodeTables>, RunStats) {
        self.run_at(arcs, samples, jobs, BTreeMap::new())
    }

    /// A request of its own on `pool`, with its run folders under `runs`.
    fn on_pool(&self, runs: &str, lead: bool, pool: &std::sync::Arc<Pool>) -> Setup {
        Setup {
            models: root().join("tests/cases/stub_models.lib"),
            netlist: self.work.join("rc_pad.sp"),
            runs: self.work.join(runs),
            jobs: 8,
            numerics: Numerics::SIGNOFF,
            trtol_by_type: BTreeMap::new(),
            lead,
            pool: Some(std::sync::Arc::clone(pool)),
        }
    }

    fn run_at(&self, arcs: &ArcSet, samples: &[Sample], jobs: usize, trtol_by_type: BTreeMap<String, f64>) -> (Vec<NodeTables>, RunStats) {
        let setup = Setup {
            models: root().join("tests/cases/stub_models.lib"),
            netlist: self.work.join("rc_pad.sp"),
            runs: self.work.join("runs"),
            jobs,
            numerics: Numerics::SIGNOFF,
            trtol_by_type,
            lead: false,
            pool: None,
        };
        characterise_nodes(&self.pad, &self.modes, arcs, samples, &setup).unwrap()
    }
}

impl Drop for Rc {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.work);
    }
}

/// The enable arc alone (`enable`) or the OUT to PAD arc alone, with the same capacitances.
fn only(enable: bool) -> ArcSet {
    let mut arcs = Rc::arcs(true);
    arcs.arc.retain(|arc| (arc.timing_type == "three_state_enable") == enable);
    arcs
}

/// Processes that the timing points at one load took: one for the first attempt, one for
/// each doubling of the window and each halving of the step that stands.
fn runs_at(tables: &NodeTables, load: f64) -> usize {
    let mut runs = 0;
    for slew in [0.01, 0.2] {
        let point = format!("slew {} load {}", slew, load);
        runs += match tables.retried.iter().find(|retried| retried.point == point) {
            Some(retried) => 1 + retried.tried.window.log2() as usize + (1.0 / retried.tried.step).log2() as usize,
            None => 1,
        };
    }
    runs
}

/// The capacitances alone.
fn caps_only() -> ArcSet {
    let mut arcs = Rc::arcs(false);
    arcs.arc.clear();
    arcs
}

fn same_tables(one: &[NodeTables], other: &[NodeTables]) {
    assert_eq!(one.len(), other.len());
    for (a, b) in one.iter().zip(other) {
        assert_eq!(a.node, b.node);
        assert_eq!(serde_json::to_string(&a.arcs).unwrap(), serde_json::to_string(&b.arcs).unwrap());
        assert_eq!(serde_json::to_string(&a.capacitances).unwrap(), serde_json::to_string(&b.capacitances).unwrap());
    }
}

#[test]
fn a_timing_type_at_its_own_trtol_reruns_only_its_points() {
    let rc = Rc::new("trtol_by_type");
    let nodes = [sample(1.8, "[10.0]")];
    let (_, first) = rc.run(&Rc::arcs(true), &nodes, 4);
    assert!(first.reused == 0 && first.run >= 6, "{:?}", first);
    let enable_at_one: BTreeMap<String, f64> = [("three_state_enable".to_string(), 1.0)].into_iter().collect();
    let (_, second) = rc.run_at(&Rc::arcs(true), &nodes, 4, enable_at_one);
    // the capacitances and the OUT to PAD points, with their retries, are reused, and the 2
    // enable points run again
    assert!(second.reused >= 4 && second.reused < first.run, "{:?} after {:?}", second, first);
    assert!(second.run >= 2, "{:?}", second);
    let mut decks = Vec::new();
    for entry in walk(&rc.work.join("runs")) {
        if entry.file_name().is_some_and(|name| name == "deck.sp") {
            decks.push(std::fs::read_to_string(&entry).unwrap());
        }
    }
    let trtol_of = |deck: &String| deck.lines().find(|line| line.starts_with(".option klu")).unwrap().to_string();
    let enable_decks: Vec<&String> = decks.iter().filter(|deck| deck.contains("pin_start")).collect();
    assert!(enable_decks.iter().any(|deck| trtol_of(deck).contains("trtol=1 ")), "no enable deck at trtol 1");
    assert!(enable_decks.iter().any(|deck| trtol_of(deck).contains("trtol=0.15 ")), "no enable deck at trtol 0.15");
    for deck in decks.iter().filter(|deck| !deck.contains("pin_start")) {
        assert!(trtol_of(deck).contains("trtol=0.15 "), "{}", trtol_of(deck));
    }
}

fn walk(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(walk(&path));
        } else {
            found.push(path);
        }
    }
    found
}

#[test]
fn a_store_built_with_eight_workers_is_reused_whole_with_two() {
    let rc = Rc::new("workers");
    let arcs = Rc::arcs(false);
    let nodes = [sample(1.6, "[10.0, 20.0]"), sample(1.8, "[10.0, 20.0]")];
    let (first, built) = rc.run(&arcs, &nodes, 8);
    // 2 capacitances and 2 x 2 timing points at each of 2 nodes, and their retries (on the
    // RC pad a 20 pF load settles in about 3.5 time constants of the first window)
    assert!(built.run >= 12 && built.reused == 0, "{:?}", built);
    let (second, again) = rc.run(&arcs, &nodes, 2);
    assert_eq!((again.run, again.reused, again.processes), (0, built.run, 0));
    same_tables(&first, &second);
}

#[test]
fn a_node_asked_for_by_two_arc_sets_runs_each_point_once() {
    let rc = Rc::new("arc_sets");
    let nodes = [sample(1.8, "[10.0, 20.0]")];
    let (_, output) = rc.run(&Rc::arcs(false), &nodes, 4);
    assert!(output.run >= 6 && output.reused == 0, "{:?}", output);
    let (both, with_enable) = rc.run(&Rc::arcs(true), &nodes, 4);
    // the capacitances and OUT to PAD, with their retries, come from the store once each;
    // only the enable arc's points run
    assert_eq!(with_enable.reused, output.run);
    assert!(with_enable.run >= 4, "{:?}", with_enable);
    assert_eq!(both[0].arcs.len(), 2);
    let (_, enable_alone) = Rc::new("enable_alone").run(&only(true), &nodes, 4);
    let (_, caps) = Rc::new("caps_alone").run(&caps_only(), &nodes, 4);
    assert_eq!(with_enable.run, enable_alone.run - caps.run);
}

#[test]
fn a_change_to_one_deck_line_reruns_only_the_points_that_use_it() {
    let rc = Rc::new("one_line");
    let arcs = Rc::arcs(false);
    let (tables, built) = rc.run(&arcs, &[sample(1.8, "[10.0, 20.0]")], 4);
    // the second load moves: its points (one per slew) run again with their retries, and
    // nothing else does
    let (moved_tables, moved) = rc.run(&arcs, &[sample(1.8, "[10.0, 25.0]")], 4);
    assert_eq!(moved.reused, built.run - runs_at(&tables[0], 20.0));
    assert_eq!(moved.run, runs_at(&moved_tables[0], 25.0));
    assert!(moved.run >= 2 && moved.run < built.run, "{:?} {:?}", moved, built);
    // the netlist changes at the same path: every point runs again
    let netlist = rc.work.join("rc_pad.sp");
    let text = std::fs::read_to_string(&netlist).unwrap();
    std::fs::write(&netlist, format!("{}* changed\n", text)).unwrap();
    let (_, changed) = rc.run(&arcs, &[sample(1.8, "[10.0, 25.0]")], 4);
    assert_eq!(changed.reused, 0);
    assert_eq!(changed.run, moved.run + moved.reused);
}

#[test]
fn an_ageing_input_beside_the_netlist_enters_no_key() {
    // The ageing input reaches a key only through the aged netlist that carries its shifts
    // (not built yet); a fresh node reads neither, so a changed input reruns nothing.
    let rc = Rc::new("ageing");
    let arcs = Rc::arcs(false);
    let input = rc.work.join("ageing.toml");
    std::fs::write(&input, "# first input\n").unwrap();
    let (_, built) = rc.run(&arcs, &[sample(1.8, "[10.0, 20.0]")], 4);
    std::fs::write(&input, "# second input\n").unwrap();
    let (_, again) = rc.run(&arcs, &[sample(1.8, "[10.0, 20.0]")], 4);
    assert_eq!((again.run, again.reused), (0, built.run));
}

// A RUN CUT OFF PART-WAY, ON THE DECKS OF tests/cases/stop/

fn stop_case(name: &str) -> String {
    std::fs::read_to_string(root().join("tests/cases/stop").join(name)).unwrap()
}

/// A deck of the stop tests in which no point stops; `crash_at` ends ngspice at that point.
fn stop_deck(chosen: &[(usize, Try)], crash_at: Option<usize>) -> Result<String> {
    let point = stop_case("point.sp");
    let mut blocks = Vec::new();
    for (position, &(index, tried)) in chosen.iter().enumerate() {
        let after = if Some(index) == crash_at {
            format!("shell sh {}", root().join("tests/cases/stop/crash.sh").display())
        } else {
            String::new()
        };
        let fields: BTreeMap<String, String> = [
            ("index", position.to_string()),
            ("tmax", format!("{:e}", 1e-10 * tried.window * tried.step)),
            ("stop_above", "1".to_string()),
            ("tstop", format!("{:e}", 5e-9 * tried.window)),
            // each point measures at its own time, so that each has its own deck lines
            ("at", format!("{:e}", 3e-9 + 1e-10 * index as f64)),
            ("after", after),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
        blocks.push(spice::deck::fill(&point, &fields)?);
    }
    let fields: BTreeMap<String, String> = [("points".to_string(), blocks.join("\n"))].into_iter().collect();
    spice::deck::fill(&stop_case("frame.sp"), &fields)
}

fn run_cut(work: &Path, crash_at: Option<usize>) -> Result<(Vec<f64>, RunStats)> {
    let store = work.join("points");
    let key = |index: usize, tried: Try| cache_key(&stop_deck(&[(index, tried)], crash_at)?, &[], &[], "ngspice-test");
    let make_job = |chosen: &[(usize, Try)], round: usize, number: usize| -> Result<Job> {
        Ok(Job {
            folder: work.join(format!("round{}_{}", round, number)),
            deck: stop_deck(chosen, crash_at)?,
            expected: vec!["vm".to_string()],
            tries: chosen.iter().map(|&(_, tried)| tried).collect(),
            keys: Vec::new(),
            store: None,
        })
    };
    let judge = |_: usize, _: &characterise::run::PointMeasures| Ok(Vec::new());
    let group = |_: usize| 0;
    let cost = |_: usize| 1.0;
    let plan = Plan { workers: 1, group: &group, cost: &cost, key: &key, store: Some(&store), make_job: &make_job, judge: &judge, lead: false, pool: None };
    let (outcomes, stats) = run_points(4, &plan)?;
    Ok((outcomes.iter().map(|outcome| outcome.values["vm"]).collect(), stats))
}

#[test]
fn a_run_cut_off_resumes_with_the_points_it_printed() {
    let work = std::env::temp_dir().join(format!("ark_point_keys_cut_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    // ngspice ends on a signal at the third of four points, all in one process
    let error = format!("{:#}", run_cut(&work, Some(2)).unwrap_err());
    assert!(error.contains("signal"), "{}", error);
    // the crash was in the third point's own lines, so its key is another; the first two
    // points printed before it and are reused
    let (values, resumed) = run_cut(&work, None).unwrap();
    assert_eq!((resumed.run, resumed.reused), (2, 2));
    assert!(values.iter().all(|value| (value - 0.5).abs() < 1e-6), "{:?}", values);
    let (_, whole) = run_cut(&work, None).unwrap();
    assert_eq!((whole.run, whole.reused), (0, 4));
    std::fs::remove_dir_all(&work).unwrap();
}

#[test]
fn a_garbled_stored_point_fails() {
    let work = std::env::temp_dir().join(format!("ark_point_keys_garbled_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    run_cut(&work, None).unwrap();
    let store = work.join("points");
    let mut garbled = 0;
    for folder in std::fs::read_dir(&store).unwrap() {
        for file in std::fs::read_dir(folder.unwrap().path()).unwrap() {
            std::fs::write(file.unwrap().path(), "{ not json").unwrap();
            garbled += 1;
        }
    }
    assert_eq!(garbled, 4);
    assert!(run_cut(&work, None).is_err());
    std::fs::remove_dir_all(&work).unwrap();
}

/// Processes of a first round: about eight a worker, cut by cost within each group, costliest first.
#[test]
fn one_pool_spreads_points_over_the_workers() {
    let work = std::env::temp_dir().join(format!("ark_point_keys_pool_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    let processes = RefCell::new(Vec::new());
    let key = |index: usize, _: Try| Ok(format!("{:02}point", index));
    let make_job = |chosen: &[(usize, Try)], round: usize, number: usize| -> Result<Job> {
        processes.borrow_mut().push(chosen.iter().map(|&(index, _)| index).collect::<Vec<_>>());
        Ok(Job {
            folder: work.join(format!("round{}_{}", round, number)),
            deck: stop_deck(chosen, None)?,
            expected: vec!["vm".to_string()],
            tries: chosen.iter().map(|&(_, tried)| tried).collect(),
            keys: Vec::new(),
            store: None,
        })
    };
    let judge = |_: usize, _: &characterise::run::PointMeasures| Ok(Vec::new());
    // an arc of 16 points at cost 1 and an arc of 2 points at cost 3 on 2 workers: a cost
    // of 22 in all, 1.375 a process at eight a worker; the first arc in 8 processes of 2, the
    // second in 2 of 1, which go first
    let group = |index: usize| usize::from(index >= 16);
    let cost = |index: usize| if index >= 16 { 3.0 } else { 1.0 };
    let plan = Plan { workers: 2, group: &group, cost: &cost, key: &key, store: None, make_job: &make_job, judge: &judge, lead: false, pool: None };
    let (_, stats) = run_points(18, &plan).unwrap();
    assert_eq!((stats.run, stats.processes), (18, 10));
    let mut expected = vec![vec![16], vec![17]];
    expected.extend((0..8).map(|pair| vec![2 * pair, 2 * pair + 1]));
    assert_eq!(processes.into_inner(), expected);
    std::fs::remove_dir_all(&work).unwrap();
}

// THE KIT NODE BESIDE DERATED NODES

/// Nodes of a derate at 1.5 to 1.8 V, four loads each.
fn derated_nodes() -> Vec<Sample> {
    [1.5, 1.6, 1.7, 1.8].iter().map(|&core| sample(core, "[10.0, 20.0, 30.0, 40.0]")).collect()
}

/// Whether a run folder is the kit request's (`kit_runs`) or the derated one's.
fn of_kit(folder: &Path) -> bool {
    folder.components().any(|part| part.as_os_str() == "kit_runs")
}

/// The derated nodes start first on one worker, as the held-out nodes do while Magic runs,
/// and the kit node joins once a derated process has started. The kit node's processes,
/// its capacitances and then its timing points, start one after another ahead of every
/// derated process that was waiting, and no derated process starts between its two phases.
#[test]
fn the_kit_node_goes_ahead_of_the_derated_nodes() {
    let rc = Rc::new("kit_first");
    let pool = std::sync::Arc::new(Pool::new(1));
    let arcs = Rc::arcs(false);
    let derated = rc.on_pool("derated_runs", false, &pool);
    let kit = rc.on_pool("kit_runs", true, &pool);
    std::thread::scope(|scope| {
        let others = scope.spawn(|| characterise_nodes(&rc.pad, &rc.modes, &arcs, &derated_nodes(), &derated).unwrap());
        while pool.started().is_empty() {
            std::thread::sleep(std::time::Duration::from_millis(5));
        }
        // The test holds the pool as the kit node's own request does once it is set up, so
        // that no derated process starts while the kit node reads its inputs, however long
        // that takes on a loaded host; the order after that is the pool's.
        let hold = pool.hold();
        characterise_sample(&rc.pad, &rc.modes, &arcs, &sample(1.65, "[10.0, 20.0]"), &kit).unwrap();
        drop(hold);
        others.join().unwrap();
    });
    let started = pool.started();
    let kit_at: Vec<usize> = (0..started.len()).filter(|&at| of_kit(&started[at])).collect();
    // 2 capacitances and 4 timing points, one process each, and their retries (the RC pad's
    // timing points take a doubled window at these loads)
    let firsts = started.iter().filter(|folder| of_kit(folder) && folder.to_string_lossy().contains("_round0_")).count();
    assert_eq!(firsts, 6, "{:?}", started);
    assert!(started.len() - kit_at.len() >= 16, "{:?}", started);
    let first = kit_at[0];
    // The derated process that was running when the kit node was asked for, and one more if
    // it started before the hold, start before it.
    assert!(first <= 2, "{} derated processes started before the kit node's first: {:?}", first, started);
    assert_eq!(kit_at, (first..first + kit_at.len()).collect::<Vec<_>>(), "{:?}", started);
}

/// A kit node that fails (at 0.80 V the RC pad's PAD capacitance comes out negative) fails
/// the request as soon as it is known: the derated nodes beside it are cancelled before
/// their capacitances are done, and no view is written.
#[test]
fn a_failed_kit_node_ends_the_derated_nodes_and_writes_no_view() {
    let rc = Rc::new("kit_failed");
    let pool = std::sync::Arc::new(Pool::new(2));
    let arcs = Rc::arcs(false);
    let derated = rc.on_pool("derated_runs", false, &pool);
    let kit = rc.on_pool("kit_runs", true, &pool);
    let view = rc.work.join("views").join("kit.lib");
    let others = std::sync::Mutex::new(None);
    let result = lead_beside(
        &pool,
        || {
            let (tables, _) = characterise_sample(&rc.pad, &rc.modes, &arcs, &sample(0.80, "[10.0, 20.0]"), &kit)?;
            characterise::publish::write_atomic(&view, serde_json::to_string(&tables)?.as_bytes())
        },
        || {
            let result = characterise_nodes(&rc.pad, &rc.modes, &arcs, &derated_nodes(), &derated).map(|_| ());
            *others.lock().unwrap() = Some(result);
            Ok(())
        },
    );
    let error = format!("{:#}", result.unwrap_err());
    assert!(error.contains("failed points at") && error.contains("capacitance"), "{}", error);
    assert!(!view.exists());
    let others = others.into_inner().unwrap().expect("the derated request ran");
    let others = format!("{:#}", others.unwrap_err());
    assert!(others.contains("cancelled"), "{}", others);
    // the derated nodes hold 8 capacitances, and not all of them started
    let derated_started = pool.started().iter().filter(|folder| !of_kit(folder)).count();
    assert!(derated_started < 8, "{} derated processes started", derated_started);
}
