use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::config::{ArcSet, ArcSpec, Modes, Sample};
use spice::drivers::{pin_drivers, DriverDevice};

use crate::decks::{
    capacitance_from_charges, disable_failures, settle_failures, DeckContext, Numerics, Point, PointKind,
    CAPACITANCE_MEASURES, COMBINATIONAL_MEASURES, COMBINATIONAL_TABLES, DISABLE_MEASURES, DISABLE_TABLES,
    ENABLE_MEASURES, INSTANCE, SETTLED_FLOOR,
};
use crate::pad::{Node, Pad};
use crate::run::{
    cache_key, included_files, ngspice_version, run_points, run_pool, shared_pool, Job, Plan, Pool, PointMeasures, PointOutcome, RunStats,
    Try,
};

pub use crate::run::RETRIES;

/// Where a characterisation reads its inputs and writes its runs.
#[derive(Clone, Debug)]
pub struct Setup {
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub runs: PathBuf,
    pub jobs: usize,
    pub numerics: Numerics,
    /// trtol of the timing points of some timing types, where it differs from `numerics`.
    pub trtol_by_type: BTreeMap<String, f64>,
    /// The request leads its pool (`run::Plan::lead`): the kit point beside derated nodes.
    pub lead: bool,
    /// The pool to run on; None takes the shared pool, or one of `jobs` workers a request.
    pub pool: Option<std::sync::Arc<Pool>>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcTables {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Table kind (cell_rise, ...) to values[slew][load], in library units.
    pub tables: BTreeMap<String, Vec<Vec<f64>>>,
}

impl ArcTables {
    /// Whether these tables belong to the arc of `spec`: the same pins, timing type and `when`.
    pub fn is_of(&self, spec: &ArcSpec) -> bool {
        self.pin == spec.pin
            && self.related_pin == spec.related_pin
            && self.timing_type == spec.timing_type
            && self.when == spec.when
    }

    /// Whether two table sets belong to the same arc.
    pub fn same_arc(&self, other: &ArcTables) -> bool {
        self.pin == other.pin
            && self.related_pin == other.related_pin
            && self.timing_type == other.timing_type
            && self.when == other.when
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub pin: String,
    pub when: String,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FailedPoint {
    pub arc: String,
    pub point: String,
    pub measure: String,
    pub log_line: String,
}

/// Everything measured at one node, in library units.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct NodeTables {
    pub node: String,
    pub process: String,
    pub core: f64,
    pub io: f64,
    pub temp: f64,
    pub age: f64,
    pub capacitances: Vec<PinCapacitance>,
    pub arcs: Vec<ArcTables>,
    pub failed: Vec<FailedPoint>,
    /// Hash of every input that decides the node (see `node_key`); a stored node whose key
    /// differs from the current one is rebuilt.
    #[serde(default)]
    pub key: String,
    /// Run keys of the points the node was assembled from, as they stand (after retries).
    #[serde(default)]
    pub points: Vec<String>,
    /// Points that took a retry, with the window and largest step that stand.
    #[serde(default)]
    pub retried: Vec<RetriedPoint>,
    /// sha256 of the netlist the node was characterised on, so that nodes of two netlists
    /// in one store are told apart.
    #[serde(default)]
    pub netlist_sha256: String,
}

/// Files whose contents enter every run key: the model files and the netlist. An ageing
/// input reaches a key only through the aged netlist that carries its shifts.
fn run_inputs(setup: &Setup) -> Result<Vec<PathBuf>> {
    let mut inputs = included_files(&setup.models)?;
    inputs.push(setup.netlist.clone());
    Ok(inputs)
}

/// The points of one phase of a request: every node's capacitances, or every node's timing
/// points, with the measures each one's deck prints and the group of points that may
/// share a process (one arc, or the capacitances, at one node).
struct Phase {
    points: Vec<Point>,
    groups: Vec<usize>,
    expected: Vec<&'static [&'static str]>,
}

/// Relative cost of a point's run, from the process times of a derate of six schematic nodes
/// at 100 C (after17-1 in doc/results.md): 37 to 46 s an `OUT` to `PAD` point, 63 to 80 s an
/// enable point, set-up shared, and 35 to 43 s a capacitance alone in its process. A disable
/// deck runs one transient with a smaller step and is taken at the enable's cost until it is
/// measured.
pub fn point_cost(point: &Point) -> f64 {
    match &point.kind {
        PointKind::Capacitance { .. } => 0.8,
        PointKind::Timing { arc, .. } => match arc.timing_type.as_str() {
            "three_state_enable" | "three_state_disable" => 1.7,
            _ => 1.0,
        },
    }
}

struct Runner<'a> {
    context: DeckContext<'a>,
    setup: &'a Setup,
    inputs: Vec<PathBuf>,
    ngspice: String,
}

impl<'a> Runner<'a> {
    fn new(
        pad: &'a Pad,
        modes: &'a Modes,
        setup: &'a Setup,
        pin_caps: &'a BTreeMap<String, BTreeMap<String, f64>>,
        drivers: &'a BTreeMap<String, Vec<DriverDevice>>,
        inputs: &[PathBuf],
        ngspice: &str,
    ) -> Runner<'a> {
        Runner {
            context: DeckContext {
                numerics: setup.numerics,
                trtol_by_type: setup.trtol_by_type.clone(),
                pad,
                modes,
                models: setup.models.display().to_string(),
                netlist: setup.netlist.display().to_string(),
                pin_caps,
                drivers,
            },
            setup,
            inputs: inputs.to_vec(),
            ngspice: ngspice.to_string(),
        }
    }

    /// The job of one process; `run_points` fills in its keys and store.
    fn job(&self, folder: PathBuf, batch: &str, points: &[Point], expected: &[&str]) -> Result<Job> {
        Ok(Job {
            folder,
            deck: self.context.deck(batch, points)?,
            expected: expected.iter().map(|name| name.to_string()).collect(),
            tries: points.iter().map(|point| point.tried).collect(),
            keys: Vec::new(),
            store: None,
        })
    }

    /// The run key of one point: its own deck lines in the deck frame, as a deck of that
    /// point alone writes them, with the contents of every included file, `.spiceinit`, the
    /// ngspice version and the tool version. Neither the other points of its process nor
    /// the worker count enter it.
    fn point_key(&self, point: &Point) -> Result<String> {
        let deck = self.context.deck("point", std::slice::from_ref(point))?;
        cache_key(&deck, &self.inputs, &[], &self.ngspice)
    }

    /// Runs the points of a phase in one pool over all workers (`run_points`). Besides its
    /// failed measures, a timing point fails when its output has not settled at its rail,
    /// or, for a disable point, when the driver current has not fallen within the window.
    fn run(&self, phase: &Phase, kind: &str) -> Result<(Vec<PointOutcome>, RunStats)> {
        let points = &phase.points;
        let store = self.setup.runs.join("points");
        let key = |index: usize, tried: Try| self.point_key(&Point { tried, ..points[index].clone() });
        let make_job = |chosen: &[(usize, Try)], round: usize, number: usize| {
            let first = chosen.first().context("a process needs a point")?.0;
            let group: Vec<Point> =
                chosen.iter().map(|&(index, tried)| Point { tried, ..points[index].clone() }).collect();
            let folder = self
                .setup
                .runs
                .join(points[first].node.name())
                .join(format!("{}_group{}_round{}_{}", kind, phase.groups[first], round, number));
            self.job(folder, &format!("{} group {}", kind, phase.groups[first]), &group, phase.expected[first])
        };
        let judge = |index: usize, measured: &PointMeasures| -> Result<Vec<(String, String)>> {
            let PointKind::Timing { arc, .. } = &points[index].kind else {
                return Ok(Vec::new());
            };
            let rail = self.context.pin_volts(&arc.pin, &points[index].node)?;
            if arc.timing_type == "three_state_disable" {
                let header = &self.context.pad.header;
                let pull =
                    header.three_state_pullup_res.max(header.three_state_pulldn_res) * header.pulling_resistance_unit.scale;
                let leak_share = header.zstate_leak_threshold_pct / 100.0;
                Ok(disable_failures(&measured.values, SETTLED_FLOOR * rail / pull, leak_share))
            } else {
                Ok(settle_failures(&measured.values, rail))
            }
        };
        let group = |index: usize| phase.groups[index];
        let cost = |index: usize| point_cost(&points[index]);
        let plan = Plan {
            workers: self.setup.jobs,
            group: &group,
            cost: &cost,
            key: &key,
            store: Some(&store),
            make_job: &make_job,
            judge: &judge,
            lead: self.setup.lead,
            pool: self.setup.pool.as_deref(),
        };
        run_points(points.len(), &plan)
    }
}

/// A point that took more than its first attempt, with the window and largest step of the
/// attempt whose measures stand (or that failed last).
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct RetriedPoint {
    pub arc: String,
    pub point: String,
    pub tried: Try,
}

/// The tables of one arc from its points' outcomes, in slew-major order, in library units
/// (`time_unit` seconds a unit; transitions divided by `slew_derate`). A table with a failed
/// point is not written: the failures go to `failed` and the result is None. Points that
/// took a retry go to `retried`.
#[allow(clippy::too_many_arguments)]
pub fn arc_tables(
    arc: &ArcSpec,
    slews: &[f64],
    loads: &[f64],
    kinds: &[&str],
    outcomes: &[PointOutcome],
    time_unit: f64,
    slew_derate: f64,
    failed: &mut Vec<FailedPoint>,
    retried: &mut Vec<RetriedPoint>,
) -> Result<Option<ArcTables>> {
    if outcomes.len() != slews.len() * loads.len() {
        bail!("{}: {} outcomes for {} x {} points", arc.label(), outcomes.len(), slews.len(), loads.len());
    }
    let mut values: BTreeMap<String, Vec<Vec<f64>>> =
        kinds.iter().map(|name| (name.to_string(), vec![vec![f64::NAN; loads.len()]; slews.len()])).collect();
    let mut arc_failed = false;
    for (index, outcome) in outcomes.iter().enumerate() {
        let (row, column) = (index / loads.len(), index % loads.len());
        let point = format!("slew {} load {}", slews[row], loads[column]);
        if outcome.tried != Try::FIRST {
            retried.push(RetriedPoint { arc: arc.label(), point: point.clone(), tried: outcome.tried });
        }
        for (measure, line) in &outcome.failed {
            arc_failed = true;
            failed.push(FailedPoint {
                arc: arc.label(),
                point: point.clone(),
                measure: measure.clone(),
                log_line: line.clone(),
            });
        }
        for name in kinds {
            if let Some(seconds) = outcome.values.get(*name) {
                let scale = if name.ends_with("transition") { slew_derate } else { 1.0 };
                values.get_mut(*name).context("table kind")?[row][column] = seconds / time_unit / scale;
            }
        }
    }
    if arc_failed {
        return Ok(None);
    }
    for (name, table) in &values {
        if table.iter().flatten().any(|value| !value.is_finite() || *value <= 0.0) {
            bail!("{} {} holds a non-positive or missing value", arc.label(), name);
        }
    }
    Ok(Some(ArcTables {
        pin: arc.pin.clone(),
        related_pin: arc.related_pin.clone(),
        timing_type: arc.timing_type.clone(),
        timing_sense: arc.timing_sense.clone(),
        when: arc.when.clone(),
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        tables: values,
    }))
}

/// Measures of an arc's deck and the tables they fill.
pub fn arc_measures(arc: &ArcSpec) -> Result<(&'static [&'static str], &'static [&'static str])> {
    match arc.timing_type.as_str() {
        "combinational" => Ok((&COMBINATIONAL_MEASURES, &COMBINATIONAL_TABLES)),
        "three_state_enable" => Ok((&ENABLE_MEASURES, &COMBINATIONAL_TABLES)),
        "three_state_disable" => Ok((&DISABLE_MEASURES, &DISABLE_TABLES)),
        other => bail!("{}: timing_type {} is not built", arc.label(), other),
    }
}

/// Driver transistors of every pin that a disable arc of the set times.
pub fn arc_drivers(pad: &Pad, modes: &Modes, arcs: &[ArcSpec], netlist: &Path) -> Result<BTreeMap<String, Vec<DriverDevice>>> {
    let mut drivers = BTreeMap::new();
    let supplies: Vec<String> = modes.supplies.keys().cloned().collect();
    for arc in arcs.iter().filter(|arc| arc.timing_type == "three_state_disable") {
        if drivers.contains_key(&arc.pin) {
            continue;
        }
        let text = std::fs::read_to_string(netlist).with_context(|| format!("reading {}", netlist.display()))?;
        let found = pin_drivers(&text, &pad.cell, &arc.pin, &supplies, INSTANCE)
            .with_context(|| format!("driver transistors of {} in {}", arc.pin, netlist.display()))?;
        drivers.insert(arc.pin.clone(), found);
    }
    Ok(drivers)
}

/// Characterises every arc and capacitance of an arc set at one node (`characterise_nodes`).
pub fn characterise_node(pad: &Pad, modes: &Modes, arcs: &ArcSet, sample: &Sample, setup: &Setup) -> Result<NodeTables> {
    let (mut tables, _) = characterise_nodes(pad, modes, arcs, std::slice::from_ref(sample), setup)?;
    tables.pop().context("no node was characterised")
}

/// Characterises a sample node for a view of its own. A node with a failed point fails,
/// naming every failed point, so that no view is written without one of its tables.
pub fn characterise_sample(pad: &Pad, modes: &Modes, arcs: &ArcSet, sample: &Sample, setup: &Setup) -> Result<(NodeTables, RunStats)> {
    let (mut tables, stats) = characterise_nodes(pad, modes, arcs, std::slice::from_ref(sample), setup)?;
    let tables = tables.pop().context("no node was characterised")?;
    if !tables.failed.is_empty() {
        let lines: Vec<String> = tables
            .failed
            .iter()
            .map(|failure| format!("{} at {} measure {}: {}", failure.arc, failure.point, failure.measure, failure.log_line))
            .collect();
        bail!("{} failed points at {}, so no view is written: {}", lines.len(), tables.node, lines.join("; "));
    }
    Ok((tables, stats))
}

fn node_of(sample: &Sample) -> Node {
    Node { process: sample.process.clone(), core: sample.core, io: sample.io, temp: sample.temp, age: sample.age }
}

/// Characterises every arc and capacitance of an arc set at each node, with all their points
/// in one pool over the workers: first every node's capacitances (a `PAD` arc's load is the
/// index less the pad's own capacitance), then every node's timing points. A point stored
/// under its key by any earlier run is reused. Returns the tables of each node in order, and
/// how the points were run.
pub fn characterise_nodes(
    pad: &Pad,
    modes: &Modes,
    arcs: &ArcSet,
    samples: &[Sample],
    setup: &Setup,
) -> Result<(Vec<NodeTables>, RunStats)> {
    let inputs = run_inputs(setup)?;
    let ngspice = ngspice_version()?;
    let header = &pad.header;
    let drivers = arc_drivers(pad, modes, &arcs.arc, &setup.netlist)?;
    let nodes: Vec<Node> = samples.iter().map(node_of).collect();
    for (number, node) in nodes.iter().enumerate() {
        if nodes[..number].iter().any(|other| other.name() == node.name()) {
            bail!("node {} is asked for twice", node.name());
        }
    }
    let mut stats = RunStats::default();
    // A leading request keeps the workers between its capacitances and its timing points.
    let hold = match (setup.lead, setup.pool.as_deref().or(shared_pool())) {
        (true, Some(pool)) => Some(pool.hold()),
        _ => None,
    };
    let mut failed: Vec<Vec<FailedPoint>> = vec![Vec::new(); nodes.len()];
    let mut retried: Vec<Vec<RetriedPoint>> = vec![Vec::new(); nodes.len()];
    let mut keys: Vec<Vec<String>> = vec![Vec::new(); nodes.len()];

    // CAPACITANCES OF EVERY NODE
    let mut phase = Phase { points: Vec::new(), groups: Vec::new(), expected: Vec::new() };
    for (number, node) in nodes.iter().enumerate() {
        for cap in &arcs.capacitance {
            phase.points.push(Point { node: node.clone(), kind: PointKind::Capacitance { cap: cap.clone() }, tried: Try::FIRST });
            phase.groups.push(number);
            phase.expected.push(&CAPACITANCE_MEASURES);
        }
    }
    let mut pin_caps: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    let mut capacitances: Vec<Vec<PinCapacitance>> = vec![Vec::new(); nodes.len()];
    {
        let empty = BTreeMap::new();
        let runner = Runner::new(pad, modes, setup, &empty, &drivers, &inputs, &ngspice);
        let (outcomes, run) = runner.run(&phase, "capacitance")?;
        stats.add(&run);
        for (index, outcome) in outcomes.into_iter().enumerate() {
            let number = phase.groups[index];
            let node = &nodes[number];
            let PointKind::Capacitance { cap } = &phase.points[index].kind else { bail!("a capacitance point of another kind") };
            keys[number].push(runner.point_key(&Point { tried: outcome.tried, ..phase.points[index].clone() })?);
            if outcome.tried != Try::FIRST {
                retried[number].push(RetriedPoint { arc: format!("capacitance:{}", cap.pin), point: node.name(), tried: outcome.tried });
            }
            if !outcome.failed.is_empty() {
                for (measure, line) in &outcome.failed {
                    failed[number].push(FailedPoint {
                        arc: format!("capacitance:{}", cap.pin),
                        point: node.name(),
                        measure: measure.clone(),
                        log_line: line.clone(),
                    });
                }
                continue;
            }
            let swing = modes.supply_voltage(pad.power_of(&cap.pin)?, node.core, node.io)?;
            // A charge of the wrong sign fails the node like a failed measure, so that the
            // other nodes of the request still finish and are stored.
            let (rise, fall) = match capacitance_from_charges(outcome.values["charge_rise"], outcome.values["charge_fall"], swing) {
                Ok(pair) => pair,
                Err(error) => {
                    failed[number].push(FailedPoint {
                        arc: format!("capacitance:{}", cap.pin),
                        point: node.name(),
                        measure: "capacitance".to_string(),
                        log_line: error.to_string(),
                    });
                    continue;
                }
            };
            pin_caps.entry(node.name()).or_default().insert(cap.pin.clone(), (rise + fall) / 2.0);
            capacitances[number].push(PinCapacitance {
                pin: cap.pin.clone(),
                when: cap.when.clone(),
                rise: rise / header.capacitive_load_unit.farads,
                fall: fall / header.capacitive_load_unit.farads,
            });
        }
    }

    // TIMING POINTS OF EVERY NODE AND ARC
    // A node whose capacitance failed has no pad capacitance to take from the loads, so its
    // timing points are not run; the node stands failed.
    let mut phase = Phase { points: Vec::new(), groups: Vec::new(), expected: Vec::new() };
    // (node, arc, first point, slews, loads, table kinds) of every table set
    let mut sets = Vec::new();
    for (number, (node, sample)) in nodes.iter().zip(samples).enumerate() {
        if !failed[number].is_empty() {
            continue;
        }
        for (arc_number, arc) in arcs.arc.iter().enumerate() {
            let (measures, kinds) = arc_measures(arc)?;
            let (slews, loads) = sample.axes(arc)?;
            sets.push((number, arc, phase.points.len(), slews, loads, kinds));
            for &slew in slews {
                for &load in loads {
                    phase.points.push(Point {
                        node: node.clone(),
                        kind: PointKind::Timing { arc: arc.clone(), slew, load },
                        tried: Try::FIRST,
                    });
                    phase.groups.push(number * arcs.arc.len() + arc_number);
                    phase.expected.push(measures);
                }
            }
        }
    }
    let runner = Runner::new(pad, modes, setup, &pin_caps, &drivers, &inputs, &ngspice);
    let (outcomes, run) = runner.run(&phase, "timing")?;
    drop(hold);
    stats.add(&run);
    let mut tables: Vec<Vec<ArcTables>> = vec![Vec::new(); nodes.len()];
    for (number, arc, first, slews, loads, kinds) in sets {
        let count = slews.len() * loads.len();
        for (offset, outcome) in outcomes[first..first + count].iter().enumerate() {
            keys[number].push(runner.point_key(&Point { tried: outcome.tried, ..phase.points[first + offset].clone() })?);
        }
        if let Some(arc_tables) = arc_tables(
            arc,
            slews,
            loads,
            kinds,
            &outcomes[first..first + count],
            header.time_unit.scale,
            header.slew_derate_from_library,
            &mut failed[number],
            &mut retried[number],
        )? {
            tables[number].push(arc_tables);
        }
    }

    let netlist_sha256 = file_sha256(&setup.netlist)?;
    let mut result = Vec::with_capacity(nodes.len());
    for (number, (node, sample)) in nodes.iter().zip(samples).enumerate() {
        result.push(NodeTables {
            node: node.name(),
            process: node.process.clone(),
            core: node.core,
            io: node.io,
            temp: node.temp,
            age: node.age,
            capacitances: std::mem::take(&mut capacitances[number]),
            arcs: std::mem::take(&mut tables[number]),
            failed: std::mem::take(&mut failed[number]),
            key: node_key(pad, modes, arcs, sample, setup)?,
            points: std::mem::take(&mut keys[number]),
            retried: std::mem::take(&mut retried[number]),
            netlist_sha256: netlist_sha256.clone(),
        });
    }
    Ok((result, stats))
}

/// sha256 of a file's contents, in hex.
pub fn file_sha256(path: &Path) -> Result<String> {
    use sha2::{Digest, Sha256};
    let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
    Ok(format!("{:x}", Sha256::digest(&bytes)))
}

/// Version of the retry rules and of the stored node. Format 2 retries a stopped transient
/// with a smaller step and lists the retried points; format 3 lists the keys of its points;
/// format 4 names the hash of its netlist. A node stored under another format is rebuilt.
const NODE_FORMAT: u32 = 4;

/// Hash of every input that decides a node's tables: the deck templates, the arcs with their
/// slews and loads, the mode table, the kit header, the numerics, the node itself and the
/// contents of the netlist, model and other input files.
pub fn node_key(pad: &Pad, modes: &Modes, arcs: &ArcSet, sample: &Sample, setup: &Setup) -> Result<String> {
    use crate::decks::{CAPACITANCE, COMBINATIONAL, DISABLE, ENABLE, FRAME};
    let mut description = vec![FRAME, COMBINATIONAL, ENABLE, DISABLE, CAPACITANCE].join("\0");
    description.push_str(&format!("\0node format {}", NODE_FORMAT));
    for arc in &arcs.arc {
        let (slews, loads) = sample.axes(arc)?;
        description.push_str(&format!("\0{:?}\0{:?}\0{:?}", arc, slews, loads));
    }
    for cap in &arcs.capacitance {
        description.push_str(&format!("\0{:?}", cap));
    }
    let node = Node { process: sample.process.clone(), core: sample.core, io: sample.io, temp: sample.temp, age: sample.age };
    description.push_str(&format!("\0{:?}\0{:?}\0{:?}\0{:?}\0{}", modes, pad.header, pad.ports, setup.numerics, node.name()));
    if !setup.trtol_by_type.is_empty() {
        description.push_str(&format!("\0trtol by type {:?}", setup.trtol_by_type));
    }
    cache_key(&description, &run_inputs(setup)?, &[], &ngspice_version()?)
}

/// A stored node, when its key equals `key`; a node stored under other inputs is not reused.
pub fn stored_node(store: &Path, node: &Node, key: &str) -> Result<Option<NodeTables>> {
    let path = store.join(&node.process).join(format!("{}.json", node.name()));
    if !path.exists() {
        return Ok(None);
    }
    let tables = read_node(&path)?;
    if tables.key != key || tables.node != node.name() {
        return Ok(None);
    }
    Ok(Some(tables))
}

pub fn write_node(tables: &NodeTables, store: &Path) -> Result<PathBuf> {
    let folder = store.join(&tables.process);
    std::fs::create_dir_all(&folder)?;
    let path = folder.join(format!("{}.json", tables.node));
    crate::publish::write_atomic(&path, serde_json::to_string_pretty(tables)?.as_bytes())?;
    Ok(path)
}

pub fn read_node(path: &Path) -> Result<NodeTables> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::{walk_verdict, WalkComparison};

    fn row(relative: f64) -> WalkComparison {
        WalkComparison { node: "n".into(), measure: "cell_rise".into(), walked: 1.0, fresh: 1.0, relative }
    }

    #[test]
    fn walk_verdict_takes_the_largest_in_either_order() {
        assert_eq!(walk_verdict(&[row(0.0002), row(0.0009)]).unwrap(), 0.0009);
        assert_eq!(walk_verdict(&[row(0.0009), row(0.0002)]).unwrap(), 0.0009);
        assert!(walk_verdict(&[row(0.0002), row(0.00101)]).is_err());
        assert!(walk_verdict(&[row(0.00101), row(0.0002)]).is_err());
        assert!(walk_verdict(&[]).is_err());
        assert!(walk_verdict(&[row(f64::NAN)]).is_err());
    }

}

/// One measure of one node, from a process that walked several nodes and from a fresh one.
#[derive(Clone, Debug, Serialize)]
pub struct WalkComparison {
    pub node: String,
    pub measure: String,
    pub walked: f64,
    pub fresh: f64,
    pub relative: f64,
}

pub const WALK_TOLERANCE: f64 = 0.001;

/// The largest relative difference of a walk check, which fails above WALK_TOLERANCE.
pub fn walk_verdict(rows: &[WalkComparison]) -> Result<f64> {
    if rows.is_empty() {
        bail!("the walk check compared nothing");
    }
    let mut worst: f64 = 0.0;
    for row in rows {
        if !row.relative.is_finite() {
            bail!("{} at {} gave no finite difference", row.measure, row.node);
        }
        worst = worst.max(row.relative);
    }
    if worst > WALK_TOLERANCE {
        bail!("walked and fresh runs differ by {:.4} percent", 100.0 * worst);
    }
    Ok(worst)
}

/// Runs one point of an arc at several nodes in one ngspice process and again in one
/// process per node. The grid stage walks nodes by alter and temperature only if these agree.
pub fn walk_against_fresh(
    pad: &Pad,
    modes: &Modes,
    arc: &ArcSpec,
    nodes: &[Node],
    slew: f64,
    load: f64,
    own_cap: f64,
    setup: &Setup,
) -> Result<Vec<WalkComparison>> {
    if nodes.len() < 2 {
        bail!("the walk check needs at least two nodes");
    }
    let mut pin_caps: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    for node in nodes {
        pin_caps.entry(node.name()).or_default().insert(arc.pin.clone(), own_cap);
    }
    let inputs = run_inputs(setup)?;
    let drivers = BTreeMap::new();
    let runner = Runner::new(pad, modes, setup, &pin_caps, &drivers, &inputs, &ngspice_version()?);
    let points: Vec<Point> = nodes
        .iter()
        .map(|node| Point {
            node: node.clone(),
            kind: PointKind::Timing { arc: arc.clone(), slew, load },
            tried: Try::FIRST,
        })
        .collect();
    let mut jobs = vec![runner.job(setup.runs.join("walk").join("walked"), "walked", &points, &COMBINATIONAL_MEASURES)?];
    for (number, point) in points.iter().enumerate() {
        let folder = setup.runs.join("walk").join(format!("fresh{}", number));
        jobs.push(runner.job(folder, "fresh", std::slice::from_ref(point), &COMBINATIONAL_MEASURES)?);
    }
    let results = run_pool(jobs, setup.jobs)?;
    let walked = &results[0];
    let mut rows = Vec::new();
    for (number, node) in nodes.iter().enumerate() {
        let fresh = &results[number + 1].points[0];
        let along = &walked.points[number];
        for name in COMBINATIONAL_TABLES {
            let (Some(&walked_value), Some(&fresh_value)) = (along.values.get(name), fresh.values.get(name)) else {
                bail!("{} at {} failed in the walk check", name, node.name());
            };
            rows.push(WalkComparison {
                node: node.name(),
                measure: name.to_string(),
                walked: walked_value,
                fresh: fresh_value,
                relative: (walked_value - fresh_value).abs() / fresh_value.abs(),
            });
        }
    }
    Ok(rows)
}

/// Runs one point of an arc in a fresh folder, with the pin's own capacitance given,
/// and returns its measures and the wall time of the ngspice process.
pub fn timed_point(
    pad: &Pad,
    modes: &Modes,
    arc: &ArcSpec,
    node: &Node,
    slew: f64,
    load: f64,
    own_cap: f64,
    setup: &Setup,
) -> Result<(BTreeMap<String, f64>, f64)> {
    let mut pin_caps: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    pin_caps.entry(node.name()).or_default().insert(arc.pin.clone(), own_cap);
    let inputs = run_inputs(setup)?;
    let drivers = arc_drivers(pad, modes, std::slice::from_ref(arc), &setup.netlist)?;
    let runner = Runner::new(pad, modes, setup, &pin_caps, &drivers, &inputs, &ngspice_version()?);
    let point = Point { node: node.clone(), kind: PointKind::Timing { arc: arc.clone(), slew, load }, tried: Try::FIRST };
    let folder = setup.runs.join("timed");
    if folder.exists() {
        std::fs::remove_dir_all(&folder)?;
    }
    let (measures, _) = arc_measures(arc)?;
    let job = runner.job(folder, "timed", std::slice::from_ref(&point), measures)?;
    let started = std::time::Instant::now();
    let results = run_pool(vec![job], 1)?;
    let seconds = started.elapsed().as_secs_f64();
    let measured = &results[0].points[0];
    if let Some((measure, line)) = measured.failed.first() {
        bail!("the timed point failed on {}: {}", measure, line);
    }
    Ok((measured.values.clone(), seconds))
}
