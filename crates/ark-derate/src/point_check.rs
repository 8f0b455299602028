use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};

use characterise::config::{ArcSet, Modes, Sample};
use characterise::flow::timed_point;
use characterise::pad::Node;
use check::point_check::{arc_tables, compare_point, verdict, PointRow};

use crate::reduction::run_tasks;
use crate::{pad_and_setup, CELL};

/// One (slew, load) point of a written view against a direct ngspice run on the same
/// netlist, with the pad's own capacitance taken from the view, as OpenSTA takes it.
pub fn point_check(
    view: &Path,
    netlist: &Path,
    sample: &Sample,
    arcs: &ArcSet,
    arc_name: Option<&str>,
    modes: &Modes,
    points: &[(f64, f64)],
    build: &Path,
) -> Result<Vec<PointRow>> {
    if points.is_empty() {
        bail!("the point check needs at least one point");
    }
    let library = liberty::parse_file(view)?;
    let header = liberty::header_facts(&library)?;
    let arc = find_arc(arcs, arc_name)?;
    let tables = arc_tables(&library, CELL, &arc.pin, &arc.related_pin, &arc.timing_type, &arc.when)?;

    // Only a pad pin carries its own capacitance inside the load index.
    let pin = library
        .group("cell", CELL)
        .and_then(|cell| cell.group("pin", &arc.pin))
        .with_context(|| format!("the view has no pin {}", arc.pin))?;
    let cap = |name: &str| -> Result<f64> {
        pin.simple(name)
            .and_then(|value| value.number)
            .with_context(|| format!("pin {} of the view has no {}", arc.pin, name))
    };
    let is_pad = pin.simple("is_pad").map(|value| value.text.trim() == "true").unwrap_or(false);
    let own_cap = if is_pad {
        (cap("rise_capacitance")? + cap("fall_capacitance")?) / 2.0 * header.capacitive_load_unit.farads
    } else {
        0.0
    };

    let node = Node { process: sample.process.clone(), core: sample.core, io: sample.io, temp: sample.temp, age: sample.age };
    let work = build.join("point_check");
    let tasks: Vec<(usize, (f64, f64))> = points.iter().copied().enumerate().collect();
    let aged = ageing::netlist::has_gate_sources(&std::fs::read_to_string(netlist).with_context(|| format!("reading {}", netlist.display()))?);
    let measured = run_tasks(tasks, points.len(), |(number, (slew, load))| {
        let (pad, mut setup) = pad_and_setup(&sample.process, netlist, build, 1)?;
        setup.runs = work.join(format!("point{}", number));
        // an aged netlist's decks take Sparse, as its nodes did
        setup.numerics.klu = !aged;
        let (values, _) = timed_point(&pad, modes, arc, &node, *slew, *load, own_cap, &setup)?;
        Ok(values)
    })?;

    let mut rows = Vec::new();
    for ((slew, load), values) in points.iter().zip(measured) {
        let mut spice = BTreeMap::new();
        for kind in tables.keys() {
            let seconds = *values.get(kind).with_context(|| format!("the direct run has no {}", kind))?;
            let scale = if kind.ends_with("transition") { header.slew_derate_from_library } else { 1.0 };
            spice.insert(kind.clone(), seconds / header.time_unit.scale / scale);
        }
        rows.extend(compare_point(&tables, *slew, *load, &spice, header.time_unit.scale / 1e-12)?);
    }
    Ok(rows)
}

pub fn print_and_judge(rows: &[PointRow]) -> Result<()> {
    let width = rows.iter().map(|row| row.table.len()).max().unwrap_or(0).max(16);
    println!("{:<width$} {:>6} {:>6} {:>10} {:>10} {:>8} {:>9}", "table", "slew", "load", "view", "ngspice", "diff %", "allowed");
    for row in rows {
        println!(
            "{:<width$} {:>6} {:>6} {:>10.5} {:>10.5} {:>8.2} {:>9.5}{}",
            row.table,
            row.slew,
            row.load,
            row.view,
            row.spice,
            100.0 * row.relative,
            row.allowed,
            if row.pass { "" } else { "  MISS" }
        );
    }
    verdict(rows)
}

/// The arc named RELATED:PIN:TIMING_TYPE, or the set's first arc.
fn find_arc<'a>(arcs: &'a ArcSet, name: Option<&str>) -> Result<&'a characterise::config::ArcSpec> {
    let Some(name) = name else {
        return arcs.arc.first().context("the arc set has no arc");
    };
    let found: Vec<_> = arcs
        .arc
        .iter()
        .filter(|arc| format!("{}:{}:{}", arc.related_pin, arc.pin, arc.timing_type) == name)
        .collect();
    match found.as_slice() {
        [single] => Ok(single),
        [] => bail!("the arc set has no arc {}", name),
        _ => bail!("the arc set has {} arcs {}; the point check takes one", found.len(), name),
    }
}

/// Reads SLEW:LOAD.
pub fn parse_point(text: &str) -> Result<(f64, f64)> {
    let (slew, load) = text.split_once(':').with_context(|| format!("point '{}' is not SLEW:LOAD", text))?;
    let number = |part: &str| -> Result<f64> {
        let value: f64 = part.trim().parse().with_context(|| format!("'{}' in point '{}' is not a number", part, text))?;
        if !(value.is_finite() && value > 0.0) {
            bail!("'{}' in point '{}' must be positive", part, text);
        }
        Ok(value)
    };
    Ok((number(slew)?, number(load)?))
}

#[cfg(test)]
mod tests {
    use super::{find_arc, parse_point};
    use characterise::config::ArcSet;

    #[test]
    fn arcs_by_name() {
        let arcs = ArcSet::from_str(include_str!("../../../config/arcs.toml")).unwrap();
        assert_eq!(find_arc(&arcs, None).unwrap().related_pin, "OUT");
        assert_eq!(find_arc(&arcs, Some("OE_N:PAD:three_state_enable")).unwrap().timing_sense, "negative_unate");
        assert!(find_arc(&arcs, Some("OE_N:PAD:three_state")).is_err());
        let missed = ArcSet::from_str(include_str!("../../../config/arcs_missed.toml")).unwrap();
        assert_eq!(find_arc(&missed, Some("PAD:IN:combinational")).unwrap().pin, "IN");
        assert!(find_arc(&missed, Some("OE_N:PAD:three_state_enable")).is_err());
    }

    #[test]
    fn points() {
        assert_eq!(parse_point("0.5:15.6").unwrap(), (0.5, 15.6));
        assert!(parse_point("0.5").is_err());
        assert!(parse_point("a:1").is_err());
        assert!(parse_point("0:1").is_err());
        assert!(parse_point("1:-2").is_err());
    }
}
