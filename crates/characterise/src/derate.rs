use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::config::{ArcSet, Modes, Sample};
use crate::flow::{characterise_nodes, node_key, stored_node, write_node, ArcTables, NodeTables, PinCapacitance, Setup};
use crate::run::RunStats;
use crate::grid::{interpolate_entry, stencil, GridDefinition, Stencil, Target};
use crate::pad::{Node, Pad};

/// The tables of a target and where its nodes came from.
pub struct Derated {
    pub tables: NodeTables,
    pub built: Vec<String>,
    pub reused: Vec<String>,
    pub extrapolated: Vec<(&'static str, f64)>,
    /// How the missing nodes' points were run.
    pub stats: RunStats,
    /// The stencil's nodes.
    pub nodes: Vec<NodeTables>,
}

/// The netlists of the aged nodes. A node at age Y above 0 is characterised on the netlist aged
/// to exactly Y by one ageing input, under Sparse (`Numerics::klu` false, doc/results.md,
/// aged-op-1), so its points' keys follow that netlist: another ageing input writes another
/// netlist and rebuilds the aged nodes, never a fresh one. Age is interpolated linearly in
/// t^n, n the time exponent of the input's nfet_g5v0d10v5 threshold shift.
#[derive(Clone, Debug)]
pub struct AgedNetlists {
    pub exponent: f64,
    /// (age in years, netlist), one entry an age node above 0.
    pub netlists: Vec<(f64, PathBuf)>,
}

impl AgedNetlists {
    /// The set-up of a node at `age`: `fresh` itself at age 0, else the same with the netlist
    /// aged to `age` and Sparse. An age with no aged netlist fails.
    pub fn setup_for(aged: Option<&AgedNetlists>, fresh: &Setup, age: f64) -> Result<Setup> {
        if age == 0.0 {
            return Ok(fresh.clone());
        }
        let aged = aged.with_context(|| format!("a node at {} years needs an aged netlist, and no ageing input is given", age))?;
        let (_, netlist) = aged
            .netlists
            .iter()
            .find(|(at, _)| *at == age)
            .with_context(|| format!("no netlist is aged to {} years", age))?;
        Ok(Setup {
            netlist: netlist.clone(),
            numerics: crate::decks::Numerics { klu: false, ..fresh.numerics },
            ..fresh.clone()
        })
    }
}

/// The sample's arcs, slews and loads at another node.
pub fn node_sample(sample: &Sample, node: &Node) -> Sample {
    Sample {
        name: node.name(),
        process: node.process.clone(),
        core: node.core,
        io: node.io,
        temp: node.temp,
        age: node.age,
        ..sample.clone()
    }
}

/// Characterises the stencil nodes that the store lacks or holds under other inputs, then
/// rebuilds every entry of every table at the target from the nodes.
pub fn derate(
    pad: &Pad,
    modes: &Modes,
    arcs: &ArcSet,
    sample: &Sample,
    grid: &GridDefinition,
    target: &Target,
    setup: &Setup,
    store: &Path,
) -> Result<Derated> {
    derate_beside(pad, modes, arcs, sample, grid, target, &[], setup, None, store)
}

/// `derate`, with the `extra` nodes characterised and stored in the same request as the
/// stencil's, so that a node that both need runs once. Nodes above age 0 take the netlists of
/// `aged`.
#[allow(clippy::too_many_arguments)]
pub fn derate_beside(
    pad: &Pad,
    modes: &Modes,
    arcs: &ArcSet,
    sample: &Sample,
    grid: &GridDefinition,
    target: &Target,
    extra: &[Node],
    setup: &Setup,
    aged: Option<&AgedNetlists>,
    store: &Path,
) -> Result<Derated> {
    let stencil = stencil(grid, target)?;
    let mut wanted = stencil.nodes();
    for node in extra {
        if !wanted.iter().any(|other| other.name() == node.name()) {
            wanted.push(node.clone());
        }
    }
    let made = ensure_nodes(pad, modes, arcs, sample, &wanted, setup, aged, store)?;
    let tables = interpolate_tables(&stencil, target, aged.map(|aged| aged.exponent), &made.nodes)?;
    let nodes = made.nodes;
    let (built, reused, stats) = (made.built, made.reused, made.stats);
    let stencil_nodes = stencil
        .nodes()
        .iter()
        .map(|node| nodes.get(&node.name()).cloned().with_context(|| format!("node {} is missing", node.name())))
        .collect::<Result<Vec<_>>>()?;
    Ok(Derated { tables, built, reused, extrapolated: stencil.extrapolated(target), stats, nodes: stencil_nodes })
}

/// Nodes that `ensure_nodes` found or made.
pub struct MadeNodes {
    pub nodes: BTreeMap<String, NodeTables>,
    pub built: Vec<String>,
    pub reused: Vec<String>,
    pub stats: RunStats,
}

/// Every node of `wanted` from the store, or characterised when the store lacks it or holds it
/// under other inputs. Each age's nodes run on their own netlist (`AgedNetlists::setup_for`),
/// the ages side by side in threads of one pool. Every node without a failed point is stored,
/// so that a request asked for again rebuilds only the nodes that failed.
#[allow(clippy::too_many_arguments)]
pub fn ensure_nodes(
    pad: &Pad,
    modes: &Modes,
    arcs: &ArcSet,
    sample: &Sample,
    wanted: &[Node],
    setup: &Setup,
    aged: Option<&AgedNetlists>,
    store: &Path,
) -> Result<MadeNodes> {
    let mut nodes = BTreeMap::new();
    let (mut built, mut reused) = (Vec::new(), Vec::new());
    // missing samples by age, in the order first asked for
    let mut missing: Vec<(f64, Setup, Vec<Sample>)> = Vec::new();
    for node in wanted {
        let node_setup = AgedNetlists::setup_for(aged, setup, node.age)?;
        let at_node = node_sample(sample, node);
        let key = node_key(pad, modes, arcs, &at_node, &node_setup)?;
        match stored_node(store, node, &key)? {
            Some(tables) => {
                reused.push(node.name());
                nodes.insert(node.name(), tables);
            }
            None => match missing.iter_mut().find(|(age, _, _)| *age == node.age) {
                Some((_, _, samples)) => samples.push(at_node),
                None => missing.push((node.age, node_setup, vec![at_node])),
            },
        }
    }

    // Every point of every missing node of one age goes into one pool over all the workers.
    let mut stats = RunStats::default();
    // Side by side only on one pool; without one each request would make its own workers.
    let one_pool = setup.pool.is_some() || crate::run::shared_pool().is_some();
    let results: Vec<Result<(Vec<NodeTables>, RunStats)>> = if !one_pool {
        missing.iter().map(|(_, node_setup, samples)| characterise_nodes(pad, modes, arcs, samples, node_setup)).collect()
    } else {
        std::thread::scope(|scope| {
        let handles: Vec<_> = missing
            .iter()
            .map(|(_, node_setup, samples)| scope.spawn(move || characterise_nodes(pad, modes, arcs, samples, node_setup)))
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err(anyhow::anyhow!("a thread characterising nodes panicked"))))
            .collect()
        })
    };
    let mut failures = Vec::new();
    for ((_, _, samples), result) in missing.iter().zip(results) {
        let (results, run) = result?;
        stats.add(&run);
        for (at_node, tables) in samples.iter().zip(results) {
            if let Some(failure) = tables.failed.first() {
                failures.push(format!(
                    "node {} has {} failed points, first {} at {} ({}: {})",
                    at_node.name,
                    tables.failed.len(),
                    failure.arc,
                    failure.point,
                    failure.measure,
                    failure.log_line
                ));
                continue;
            }
            write_node(&tables, store)?;
            built.push(tables.node.clone());
            nodes.insert(tables.node.clone(), tables);
        }
    }
    if !failures.is_empty() {
        bail!("{}; the failed nodes are not stored and no view is written", failures.join("; "));
    }
    Ok(MadeNodes { nodes, built, reused, stats })
}

/// Every entry of every table and capacitance at the target, from the stencil's nodes; age in
/// t^n with n = `exponent` (see `grid::interpolate_entry`).
pub fn interpolate_tables(stencil: &Stencil, target: &Target, exponent: Option<f64>, nodes: &BTreeMap<String, NodeTables>) -> Result<NodeTables> {
    let first = stencil.nodes().first().map(Node::name).context("the stencil has no node")?;
    let template = nodes.get(&first).with_context(|| format!("node {} is missing", first))?;
    let node_of = |node: &Node| -> Result<&NodeTables> {
        nodes.get(&node.name()).with_context(|| format!("node {} is missing", node.name()))
    };

    let mut arcs = Vec::new();
    for arc in &template.arcs {
        let mut tables = BTreeMap::new();
        for (kind, values) in &arc.tables {
            let mut rebuilt = values.clone();
            for (row, entries) in values.iter().enumerate() {
                for column in 0..entries.len() {
                    rebuilt[row][column] = interpolate_entry(stencil, target, exponent, |node| {
                        let other = node_of(node)?
                            .arcs
                            .iter()
                            .find(|other| arc.same_arc(other))
                            .with_context(|| format!("{} to {} is missing", arc.related_pin, arc.pin))?;
                        if other.index_1 != arc.index_1 || other.index_2 != arc.index_2 {
                            bail!("{} to {} has another index", arc.related_pin, arc.pin);
                        }
                        other
                            .tables
                            .get(kind)
                            .and_then(|table| table.get(row))
                            .and_then(|entries| entries.get(column))
                            .copied()
                            .with_context(|| format!("{} to {} has no {} entry", arc.related_pin, arc.pin, kind))
                    })?;
                }
            }
            if rebuilt.iter().flatten().any(|value| !value.is_finite() || *value <= 0.0) {
                bail!("{} to {} {} is not positive everywhere at the target", arc.related_pin, arc.pin, kind);
            }
            tables.insert(kind.clone(), rebuilt);
        }
        arcs.push(ArcTables { tables, ..arc.clone() });
    }

    let mut capacitances = Vec::new();
    for cap in &template.capacitances {
        let value = |pick: fn(&PinCapacitance) -> f64| {
            interpolate_entry(stencil, target, exponent, |node| {
                node_of(node)?
                    .capacitances
                    .iter()
                    .find(|other| other.pin == cap.pin && other.when == cap.when)
                    .map(pick)
                    .with_context(|| format!("capacitance of {} is missing", cap.pin))
            })
        };
        capacitances.push(PinCapacitance { rise: value(|cap| cap.rise)?, fall: value(|cap| cap.fall)?, ..cap.clone() });
    }

    let node = Node { process: target.process.clone(), core: target.core, io: target.io, temp: target.temp, age: target.age };
    Ok(NodeTables {
        node: node.name(),
        process: node.process.clone(),
        core: node.core,
        io: node.io,
        temp: node.temp,
        age: node.age,
        capacitances,
        arcs,
        failed: Vec::new(),
        key: String::new(),
        points: Vec::new(),
        retried: Vec::new(),
        netlist_sha256: template.netlist_sha256.clone(),
    })
}
