use std::collections::BTreeMap;

use anyhow::{bail, Result};
use serde::Serialize;

use crate::flow::NodeTables;

/// The reduced netlist against the full extraction, measure by measure.
pub const REDUCTION_BOUND: f64 = 0.001;
/// A repeat with the largest step halved, which shows that the numerics resolve the first bound.
pub const STEP_BOUND: f64 = 0.0005;

#[derive(Clone, Debug, Serialize)]
pub struct Difference {
    pub node: String,
    pub measure: String,
    pub reference: f64,
    pub other: f64,
    pub relative: f64,
}

/// One value per measure of a node: each pin capacitance (rise and fall) and the first
/// table entry of every arc.
pub fn point_measures(tables: &NodeTables) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for cap in &tables.capacitances {
        values.insert(format!("capacitance {} rise", cap.pin), cap.rise);
        values.insert(format!("capacitance {} fall", cap.pin), cap.fall);
    }
    for arc in &tables.arcs {
        for (kind, table) in &arc.tables {
            let Some(value) = table.first().and_then(|row| row.first()) else {
                bail!("{} to {} {} is empty at {}", arc.related_pin, arc.pin, kind, tables.node);
            };
            values.insert(format!("{} to {} {}", arc.related_pin, arc.pin, kind), *value);
        }
    }
    if let Some(failed) = tables.failed.first() {
        bail!("{} failed at {}: {} ({})", failed.arc, tables.node, failed.measure, failed.log_line);
    }
    Ok(values)
}

/// Differences of every measure, relative to the reference. Both sides must hold the same measures.
pub fn differences(
    node: &str,
    reference: &BTreeMap<String, f64>,
    other: &BTreeMap<String, f64>,
) -> Result<Vec<Difference>> {
    if reference.keys().ne(other.keys()) {
        bail!(
            "at {} the two runs measured different things: {:?} and {:?}",
            node,
            reference.keys().collect::<Vec<_>>(),
            other.keys().collect::<Vec<_>>()
        );
    }
    let mut rows = Vec::new();
    for (measure, &value) in reference {
        let compared = other[measure];
        if !(value.is_finite() && compared.is_finite()) || value == 0.0 {
            bail!("{} at {} has no usable value ({} and {})", measure, node, value, compared);
        }
        rows.push(Difference {
            node: node.to_string(),
            measure: measure.clone(),
            reference: value,
            other: compared,
            relative: (compared - value).abs() / value.abs(),
        });
    }
    Ok(rows)
}

/// The largest difference, which must not exceed the bound.
pub fn largest(rows: &[Difference], bound: f64, what: &str) -> Result<f64> {
    if rows.is_empty() {
        bail!("{}: nothing was compared", what);
    }
    let mut worst: Option<&Difference> = None;
    for row in rows {
        if !row.relative.is_finite() {
            bail!("{}: {} at {} gave no finite difference", what, row.measure, row.node);
        }
        if worst.is_none_or(|seen| row.relative > seen.relative) {
            worst = Some(row);
        }
    }
    let worst = worst.expect("rows is not empty");
    if worst.relative > bound {
        bail!(
            "{}: {} at {} differs by {:.4} percent, over {} percent",
            what,
            worst.measure,
            worst.node,
            100.0 * worst.relative,
            100.0 * bound
        );
    }
    Ok(worst.relative)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn map(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    fn row(relative: f64) -> Difference {
        Difference { node: "n".into(), measure: "m".into(), reference: 1.0, other: 1.0 + relative, relative }
    }

    #[test]
    fn largest_in_either_order_and_just_past_the_bound() {
        assert_eq!(largest(&[row(0.0002), row(0.0009)], REDUCTION_BOUND, "t").unwrap(), 0.0009);
        assert_eq!(largest(&[row(0.0009), row(0.0002)], REDUCTION_BOUND, "t").unwrap(), 0.0009);
        assert!(largest(&[row(0.0002), row(0.00101)], REDUCTION_BOUND, "t").is_err());
        assert!(largest(&[row(0.00101), row(0.0002)], REDUCTION_BOUND, "t").is_err());
        assert!(largest(&[row(0.00049)], STEP_BOUND, "t").is_ok());
        assert!(largest(&[row(0.00051)], STEP_BOUND, "t").is_err());
        assert!(largest(&[], REDUCTION_BOUND, "t").is_err());
        assert!(largest(&[row(f64::NAN)], REDUCTION_BOUND, "t").is_err());
    }

    #[test]
    fn differences_are_relative_to_the_reference() {
        let rows = differences("n", &map(&[("a", 2.0)]), &map(&[("a", 2.002)])).unwrap();
        assert!((rows[0].relative - 0.001).abs() < 1e-12);
        let rows = differences("n", &map(&[("a", 2.002)]), &map(&[("a", 2.0)])).unwrap();
        assert!((rows[0].relative - 0.002 / 2.002).abs() < 1e-12);
    }

    #[test]
    fn missing_or_garbled_measures_fail() {
        assert!(differences("n", &map(&[("a", 1.0), ("b", 1.0)]), &map(&[("a", 1.0)])).is_err());
        assert!(differences("n", &map(&[("a", 1.0)]), &map(&[("b", 1.0)])).is_err());
        assert!(differences("n", &map(&[("a", 0.0)]), &map(&[("a", 1.0)])).is_err());
        assert!(differences("n", &map(&[("a", 1.0)]), &map(&[("a", f64::NAN)])).is_err());
    }
}
