use std::collections::BTreeMap;
use std::path::Path;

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
    derate_beside(pad, modes, arcs, sample, grid, target, &[], setup, store)
}

/// `derate`, with the `extra` nodes characterised and stored in the same request as the
/// stencil's, so that a node that both need runs once.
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
    store: &Path,
) -> Result<Derated> {
    let stencil = stencil(grid, target)?;
    let mut nodes = BTreeMap::new();
    let (mut built, mut reused) = (Vec::new(), Vec::new());
    let mut missing = Vec::new();
    let mut wanted = stencil.nodes();
    for node in extra {
        if !wanted.iter().any(|other| other.name() == node.name()) {
            wanted.push(node.clone());
        }
    }
    for node in wanted {
        let at_node = node_sample(sample, &node);
        let key = node_key(pad, modes, arcs, &at_node, setup)?;
        match stored_node(store, &node, &key)? {
            Some(tables) => {
                reused.push(node.name());
                nodes.insert(node.name(), tables);
            }
            None => missing.push(at_node),
        }
    }

    // Every point of every missing node goes into one pool over all the workers.
    let mut stats = RunStats::default();
    if !missing.is_empty() {
        let (results, run) = characterise_nodes(pad, modes, arcs, &missing, setup)?;
        stats = run;
        // Every node without a failed point is stored, so that a derate asked for again
        // rebuilds only the nodes that failed.
        let mut failures = Vec::new();
        for (at_node, tables) in missing.iter().zip(results) {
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
        if !failures.is_empty() {
            bail!("{}; the failed nodes are not stored and no view is written", failures.join("; "));
        }
    }
    let tables = interpolate_tables(&stencil, target, &nodes)?;
    let stencil_nodes = stencil
        .nodes()
        .iter()
        .map(|node| nodes.get(&node.name()).cloned().with_context(|| format!("node {} is missing", node.name())))
        .collect::<Result<Vec<_>>>()?;
    Ok(Derated { tables, built, reused, extrapolated: stencil.extrapolated(target), stats, nodes: stencil_nodes })
}

/// Every entry of every table and capacitance at the target, from the stencil's nodes.
pub fn interpolate_tables(stencil: &Stencil, target: &Target, nodes: &BTreeMap<String, NodeTables>) -> Result<NodeTables> {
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
                    rebuilt[row][column] = interpolate_entry(stencil, target, |node| {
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
            interpolate_entry(stencil, target, |node| {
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
