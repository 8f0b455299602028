use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use characterise::config::{ArcSet, Modes, Sample};
use characterise::decks::Numerics;
use characterise::flow::{characterise_node, timed_point, NodeTables, Setup};
use characterise::pad::Node;
use characterise::reduction::{differences, largest, point_measures, Difference, REDUCTION_BOUND, STEP_BOUND};

use crate::{extract, models, pad_and_setup, prepare};

pub const DEFAULT_CONFIG: &str = include_str!("../../../config/reduction_check.toml");

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckConfig {
    pub process: String,
    pub slew: f64,
    pub load: f64,
    pub node: Vec<NodeEntry>,
    pub timing: NodeEntry,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NodeEntry {
    pub core: f64,
    pub io: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Timing {
    pub netlist: String,
    pub seconds: f64,
    pub measures: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Serialize)]
pub struct ReductionReport {
    pub reduction: Vec<Difference>,
    pub step_full: Vec<Difference>,
    pub step_reduced: Vec<Difference>,
    pub timings: Vec<Timing>,
    pub verdicts: Vec<String>,
    pub pass: bool,
}

struct Task {
    netlist: &'static str,
    numerics: (&'static str, Numerics),
    sample: Sample,
}

fn sample(config: &CheckConfig, entry: &NodeEntry, slews: Vec<f64>, loads: Vec<f64>) -> Sample {
    let node = Node { process: config.process.clone(), core: entry.core, io: entry.io, temp: entry.temp, age: 0.0 };
    Sample {
        name: node.name(),
        process: config.process.clone(),
        core: entry.core,
        io: entry.io,
        temp: entry.temp,
        age: 0.0,
        slews,
        loads,
        grids: Default::default(),
    }
}

/// Runs tasks over a fixed number of worker threads, each task one ngspice process at a time.
pub fn run_tasks<T: Send, R: Send>(tasks: Vec<T>, workers: usize, work: impl Fn(&T) -> Result<R> + Sync) -> Result<Vec<R>> {
    let count = tasks.len();
    let queue = Mutex::new(tasks.into_iter().enumerate().collect::<Vec<_>>());
    let results: Mutex<Vec<Option<Result<R>>>> = Mutex::new((0..count).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let next = queue.lock().expect("task queue").pop();
                let Some((index, task)) = next else { break };
                let outcome = work(&task);
                results.lock().expect("results")[index] = Some(outcome);
            });
        }
    });
    results
        .into_inner()
        .expect("results")
        .into_iter()
        .enumerate()
        .map(|(index, outcome)| outcome.with_context(|| format!("task {} did not run", index))?)
        .collect()
}

fn setup_for(netlist: &Path, runs: PathBuf, numerics: Numerics) -> Result<Setup> {
    Ok(Setup {
        models: models()?,
        netlist: std::fs::canonicalize(netlist)?,
        runs,
        jobs: 1,
        numerics,
        trtol_by_type: BTreeMap::new(),
        lead: false,
        pool: None,
    })
}

fn own_pad_cap(tables: &NodeTables, pin: &str, farads: f64) -> Result<f64> {
    let cap = tables
        .capacitances
        .iter()
        .find(|cap| cap.pin == pin)
        .with_context(|| format!("no {} capacitance at {}", pin, tables.node))?;
    Ok((cap.rise + cap.fall) / 2.0 * farads)
}

/// The reduced extraction against the full one at tight numerics, with a repeat at half
/// the largest step, and one OUT to PAD point timed on the schematic, the full and the
/// reduced netlist side by side.
pub fn reduction_check(config: &CheckConfig, arcs: &ArcSet, modes: &Modes, build: &Path, jobs: usize) -> Result<ReductionReport> {
    let work = build.join("reduce_check");
    let full = build.join("netlist").join(extract::FULL);
    let reduced = extract::matched_netlist(build)?;
    let schematic = build.join("netlist").join("schematic_timing.sp");
    prepare(&schematic)?;
    let netlists: BTreeMap<&str, PathBuf> =
        [("schematic", schematic), ("full", full), ("reduced", reduced)].into_iter().collect();

    let (pad, _) = pad_and_setup(&config.process, &netlists["reduced"], build, 1)?;
    for (name, path) in &netlists {
        let (other, _) = pad_and_setup(&config.process, path, build, 1)?;
        if other.ports != pad.ports {
            bail!("the {} netlist's ports differ from the reduced one's", name);
        }
    }

    // TIGHT NUMERICS
    let mut tasks = Vec::new();
    for entry in &config.node {
        for netlist in ["full", "reduced"] {
            for numerics in [("tight", Numerics::TIGHT), ("halved", Numerics::TIGHT.halved_step())] {
                tasks.push(Task { netlist, numerics, sample: sample(config, entry, vec![config.slew], vec![config.load]) });
            }
        }
    }
    let tables = run_tasks(tasks, jobs, |task| {
        let runs = work.join(format!("{}_{}", task.netlist, task.numerics.0));
        let setup = setup_for(&netlists[task.netlist], runs, task.numerics.1)?;
        let tables = characterise_node(&pad, modes, arcs, &task.sample, &setup)?;
        Ok(((task.netlist, task.numerics.0, task.sample.name.clone()), point_measures(&tables)?))
    })?;
    let measured: BTreeMap<_, _> = tables.into_iter().collect();

    let mut report = ReductionReport {
        reduction: Vec::new(),
        step_full: Vec::new(),
        step_reduced: Vec::new(),
        timings: Vec::new(),
        verdicts: Vec::new(),
        pass: true,
    };
    for entry in &config.node {
        let node = sample(config, entry, vec![], vec![]).name;
        let get = |netlist: &'static str, numerics: &'static str| -> Result<&BTreeMap<String, f64>> {
            measured.get(&(netlist, numerics, node.clone())).with_context(|| format!("no {} {} run at {}", netlist, numerics, node))
        };
        report.reduction.extend(differences(&node, get("full", "tight")?, get("reduced", "tight")?)?);
        report.step_full.extend(differences(&node, get("full", "tight")?, get("full", "halved")?)?);
        report.step_reduced.extend(differences(&node, get("reduced", "tight")?, get("reduced", "halved")?)?);
    }
    for (rows, bound, what) in [
        (&report.reduction, REDUCTION_BOUND, "reduced against full extraction"),
        (&report.step_full, STEP_BOUND, "full extraction, largest step halved"),
        (&report.step_reduced, STEP_BOUND, "reduced extraction, largest step halved"),
    ] {
        match largest(rows, bound, what) {
            Ok(worst) => report.verdicts.push(format!("{}: largest {:.4} percent, within {} percent", what, 100.0 * worst, 100.0 * bound)),
            Err(error) => {
                report.pass = false;
                report.verdicts.push(error.to_string());
            }
        }
    }

    // TIMING
    // Each netlist's own PAD capacitance sets its deck capacitor, as in characterisation.
    let timing_node = Node { process: config.process.clone(), core: config.timing.core, io: config.timing.io, temp: config.timing.temp, age: 0.0 };
    let farads = pad.header.capacitive_load_unit.farads;
    let arc = arcs.arc.first().context("the arc set has no arc")?;
    let caps_only = ArcSet { arc: Vec::new(), capacitance: arcs.capacitance.clone() };
    let names = ["schematic", "full", "reduced"];
    let caps = run_tasks(names.to_vec(), jobs, |name| {
        let setup = setup_for(&netlists[*name], work.join(format!("{}_timing_caps", name)), Numerics::SIGNOFF)?;
        let tables = characterise_node(&pad, modes, &caps_only, &sample(config, &config.timing, vec![], vec![]), &setup)?;
        own_pad_cap(&tables, &arc.pin, farads)
    })?;
    let timings = run_tasks(names.iter().copied().zip(caps).collect(), names.len(), |(name, own_cap)| {
        let setup = setup_for(&netlists[*name], work.join(format!("{}_timing", name)), Numerics::SIGNOFF)?;
        let (measures, seconds) = timed_point(&pad, modes, arc, &timing_node, config.slew, config.load, *own_cap, &setup)?;
        Ok(Timing { netlist: name.to_string(), seconds, measures })
    })?;
    report.timings = timings;
    std::fs::write(work.join("report.json"), serde_json::to_string_pretty(&report)?)?;
    Ok(report)
}
