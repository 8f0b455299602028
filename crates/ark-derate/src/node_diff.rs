//! Two grid stores of the same nodes set side by side, such as one characterised at
//! signoff's tolerances and one at another trtol: the largest relative difference of every
//! arc kind and of the capacitances, over every node, table and entry.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};

use characterise::flow::{read_node, NodeTables};

/// The largest difference of one arc kind (RELATED:PIN:TIMING_TYPE) or of the capacitances.
#[derive(Clone, Debug, PartialEq)]
pub struct Largest {
    pub kind: String,
    /// (second - first) / first at the entry furthest off.
    pub relative: f64,
    /// Node, table and entry of that difference.
    pub at: String,
    pub entries: usize,
}

/// Every node file of a store folder, by node name.
pub fn read_store(folder: &Path) -> Result<BTreeMap<String, NodeTables>> {
    let mut nodes = BTreeMap::new();
    let entries = std::fs::read_dir(folder).with_context(|| format!("reading {}", folder.display()))?;
    for entry in entries {
        let path = entry?.path();
        if path.extension().and_then(|ext| ext.to_str()) != Some("json") {
            continue;
        }
        let node = read_node(&path)?;
        nodes.insert(node.node.clone(), node);
    }
    if nodes.is_empty() {
        bail!("{} holds no node", folder.display());
    }
    Ok(nodes)
}

fn keep(found: &mut BTreeMap<String, Largest>, kind: &str, relative: f64, at: String) -> Result<()> {
    if !relative.is_finite() {
        bail!("{} at {} gives no finite difference", kind, at);
    }
    let entry = found
        .entry(kind.to_string())
        .or_insert_with(|| Largest { kind: kind.to_string(), relative: 0.0, at: at.clone(), entries: 0 });
    entry.entries += 1;
    if relative.abs() > entry.relative.abs() || entry.entries == 1 {
        entry.relative = relative;
        entry.at = at;
    }
    Ok(())
}

/// Compares every entry of the second store with the first. The two must hold the same
/// nodes, arcs, indexes, table kinds and capacitances, and no node may have failed points.
pub fn compare(first: &BTreeMap<String, NodeTables>, second: &BTreeMap<String, NodeTables>) -> Result<Vec<Largest>> {
    if first.keys().ne(second.keys()) {
        bail!(
            "the stores hold other nodes: {:?} and {:?}",
            first.keys().collect::<Vec<_>>(),
            second.keys().collect::<Vec<_>>()
        );
    }
    let mut found: BTreeMap<String, Largest> = BTreeMap::new();
    for (name, one) in first {
        let other = &second[name];
        for node in [one, other] {
            if let Some(failure) = node.failed.first() {
                bail!("node {} has a failed point ({} at {})", name, failure.arc, failure.point);
            }
        }
        if one.arcs.len() != other.arcs.len() || one.capacitances.len() != other.capacitances.len() {
            bail!("node {} holds other arcs or capacitances in the two stores", name);
        }
        for arc in &one.arcs {
            let kind = format!("{}:{}:{}", arc.related_pin, arc.pin, arc.timing_type);
            let twin = other
                .arcs
                .iter()
                .find(|twin| twin.same_arc(arc))
                .with_context(|| format!("node {} of the second store has no {}", name, kind))?;
            if twin.index_1 != arc.index_1 || twin.index_2 != arc.index_2 || twin.tables.len() != arc.tables.len() {
                bail!("{} at node {} has other indexes or tables in the two stores", kind, name);
            }
            for (table, values) in &arc.tables {
                let others = twin.tables.get(table).with_context(|| format!("{} at {} has no {}", kind, name, table))?;
                for (row, entries) in values.iter().enumerate() {
                    for (column, value) in entries.iter().enumerate() {
                        let twin_value = *others
                            .get(row)
                            .and_then(|entries| entries.get(column))
                            .with_context(|| format!("{} {} at {} is shorter", kind, table, name))?;
                        let at = format!("{} {} slew {} load {}", name, table, arc.index_1[row], arc.index_2[column]);
                        keep(&mut found, &kind, (twin_value - value) / value, at)?;
                    }
                }
            }
        }
        for cap in &one.capacitances {
            let twin = other
                .capacitances
                .iter()
                .find(|twin| twin.pin == cap.pin && twin.when == cap.when)
                .with_context(|| format!("node {} of the second store has no capacitance of {}", name, cap.pin))?;
            keep(&mut found, "capacitance", (twin.rise - cap.rise) / cap.rise, format!("{} {} rise", name, cap.pin))?;
            keep(&mut found, "capacitance", (twin.fall - cap.fall) / cap.fall, format!("{} {} fall", name, cap.pin))?;
        }
    }
    Ok(found.into_values().collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use characterise::flow::{ArcTables, PinCapacitance};

    fn node(name: &str, values: [[f64; 2]; 2], cap: f64) -> NodeTables {
        NodeTables {
            node: name.into(),
            process: "tt".into(),
            core: 1.8,
            io: 3.3,
            temp: 100.0,
            age: 0.0,
            capacitances: vec![PinCapacitance { pin: "PAD".into(), when: "OE_N".into(), rise: cap, fall: cap * 1.1 }],
            arcs: vec![ArcTables {
                pin: "PAD".into(),
                related_pin: "OUT".into(),
                timing_type: "combinational".into(),
                timing_sense: "positive_unate".into(),
                when: "!OE_N".into(),
                index_1: vec![0.01, 1.5],
                index_2: vec![2.4, 15.6],
                tables: [("cell_rise".to_string(), values.iter().map(|row| row.to_vec()).collect())].into_iter().collect(),
            }],
            failed: Vec::new(),
            key: String::new(),
            points: Vec::new(),
            retried: Vec::new(),
            netlist_sha256: String::new(),
        }
    }

    fn store(nodes: Vec<NodeTables>) -> BTreeMap<String, NodeTables> {
        nodes.into_iter().map(|node| (node.node.clone(), node)).collect()
    }

    #[test]
    fn the_largest_difference_wins_in_either_order() {
        let first = store(vec![node("a", [[1.0, 2.0], [3.0, 4.0]], 0.6), node("b", [[1.0, 2.0], [3.0, 4.0]], 0.6)]);
        // node a is 1 percent up at one entry, node b 3 percent down at another
        let second = store(vec![node("a", [[1.01, 2.0], [3.0, 4.0]], 0.6), node("b", [[1.0, 2.0], [3.0, 3.88]], 0.603)]);
        let found = compare(&first, &second).unwrap();
        let arc = found.iter().find(|largest| largest.kind == "OUT:PAD:combinational").unwrap();
        assert!((arc.relative + 0.03).abs() < 1e-12, "{:?}", arc);
        assert_eq!(arc.at, "b cell_rise slew 1.5 load 15.6");
        assert_eq!(arc.entries, 8);
        let cap = found.iter().find(|largest| largest.kind == "capacitance").unwrap();
        assert!((cap.relative - 0.005).abs() < 1e-12, "{:?}", cap);
        // the other order: node a now holds the larger difference
        let second = store(vec![node("a", [[1.0, 2.0], [3.0, 3.88]], 0.6), node("b", [[1.01, 2.0], [3.0, 4.0]], 0.6)]);
        let arc = compare(&first, &second).unwrap().into_iter().find(|largest| largest.kind != "capacitance").unwrap();
        assert!((arc.relative + 0.03).abs() < 1e-12);
        assert!(arc.at.starts_with("a "), "{}", arc.at);
    }

    #[test]
    fn stores_that_do_not_match_fail() {
        let first = store(vec![node("a", [[1.0, 2.0], [3.0, 4.0]], 0.6)]);
        assert!(compare(&first, &store(vec![node("b", [[1.0, 2.0], [3.0, 4.0]], 0.6)])).is_err());
        let mut failed = node("a", [[1.0, 2.0], [3.0, 4.0]], 0.6);
        failed.failed.push(characterise::flow::FailedPoint {
            arc: "x".into(),
            point: "y".into(),
            measure: "z".into(),
            log_line: String::new(),
        });
        assert!(compare(&first, &store(vec![failed])).is_err());
        let mut other_index = node("a", [[1.0, 2.0], [3.0, 4.0]], 0.6);
        other_index.arcs[0].index_2[1] = 15.0;
        assert!(compare(&first, &store(vec![other_index])).is_err());
        let mut short = node("a", [[1.0, 2.0], [3.0, 4.0]], 0.6);
        short.arcs[0].tables.get_mut("cell_rise").unwrap()[1].pop();
        assert!(compare(&first, &store(vec![short])).is_err());
        assert!(compare(&first, &store(vec![node("a", [[1.0, 2.0], [3.0, f64::NAN]], 0.6)])).is_err());
    }

    #[test]
    fn a_missing_or_garbled_store_fails() {
        let folder = std::env::temp_dir().join(format!("ark_node_diff_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(read_store(&folder).is_err());
        std::fs::write(folder.join("a.json"), serde_json::to_string(&node("a", [[1.0, 2.0], [3.0, 4.0]], 0.6)).unwrap()).unwrap();
        assert_eq!(read_store(&folder).unwrap().len(), 1);
        std::fs::write(folder.join("b.json"), "{ \"node\": ").unwrap();
        assert!(read_store(&folder).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(read_store(&folder).is_err());
    }
}
