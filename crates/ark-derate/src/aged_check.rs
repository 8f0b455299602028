//! The pad-level ageing checks of an aged held-out view: its `OUT` to `PAD` delays exceed
//! those of a fresh view derated to the same point from the same store by at least 5 percent
//! (the aged shift), and no `OUT` or `OE_N` to `PAD` delay lies below the fresh one (aged not
//! faster). The fresh view is derated from stored nodes only; a node that the store lacks
//! under the current inputs fails the check and is never simulated here.

use std::path::Path;

use anyhow::{bail, Context, Result};

use characterise::flow::{node_key, stored_node, NodeTables};
use characterise::grid::{stencil, Target};
use check::aged::{aged_shift, not_faster, shift_rows, DelayTable, ShiftRow};

use crate::held_out::{find_arc, read_derated, LoadedView};

/// The least shift of the aged view's `OUT` to `PAD` delays over the fresh ones (the
/// specification's 5 percent).
pub const AGED_SHIFT_BOUND: f64 = 0.05;
/// The arc whose delays must move by AGED_SHIFT_BOUND.
pub const SHIFTED_ARC: &str = "OUT:PAD:combinational";
/// The output driver's arcs, which must never be faster aged (input arcs are exempt, since an
/// aged input stage can trip earlier).
pub const DRIVER_ARCS: [&str; 2] = ["OUT:PAD:combinational", "OE_N:PAD:three_state_enable"];

/// The delay tables of the named arcs in a table set, as the checks read them.
pub fn delay_tables(tables: &NodeTables, arcs: &[&str]) -> Result<Vec<DelayTable>> {
    let mut found = Vec::new();
    for name in arcs {
        let mut parts = name.split(':');
        let (Some(related), Some(pin), Some(timing_type), None) = (parts.next(), parts.next(), parts.next(), parts.next()) else {
            bail!("arc {} is not RELATED:PIN:TIMING_TYPE", name);
        };
        let arc = tables
            .arcs
            .iter()
            .find(|arc| arc.related_pin == related && arc.pin == pin && arc.timing_type == timing_type)
            .with_context(|| format!("{} holds no {} arc", tables.node, name))?;
        for kind in ["cell_rise", "cell_fall"] {
            let values = arc.tables.get(kind).with_context(|| format!("{} holds no {} of {}", tables.node, kind, name))?;
            found.push(DelayTable {
                arc: name.to_string(),
                kind: kind.to_string(),
                index_1: arc.index_1.clone(),
                index_2: arc.index_2.clone(),
                values: values.clone(),
            });
        }
    }
    Ok(found)
}

/// The fresh view at the aged view's point (age 0), derated from the store's nodes as they are
/// stored under the current inputs, on the fresh netlist of the view's kind.
pub fn fresh_from_store(view: &LoadedView, fresh_netlist: &Path, modes: &characterise::config::Modes, build: &Path) -> Result<NodeTables> {
    let target = Target { age: 0.0, ..view.target.clone() };
    let stencil = stencil(&view.grid, &target)?;
    let (pad, mut setup) = crate::pad_and_setup(&target.process, fresh_netlist, build, 1)?;
    setup.numerics = characterise::decks::Numerics { trtol: view.spec.trtol, ..characterise::decks::Numerics::SIGNOFF };
    setup.trtol_by_type = view.spec.trtol_by_type.clone();
    let store = build.join("grid");
    let mut nodes = std::collections::BTreeMap::new();
    for node in stencil.nodes() {
        let at_node = characterise::derate::node_sample(&view.sample, &node);
        let key = node_key(&pad, modes, &view.arcs, &at_node, &setup)?;
        let tables = stored_node(&store, &node, &key)?
            .with_context(|| format!("node {} is not in {} under the current inputs, and this check runs nothing", node.name(), store.display()))?;
        nodes.insert(node.name(), tables);
    }
    characterise::derate::interpolate_tables(&stencil, &target, None, &nodes)
}

/// Both checks on an aged view against its fresh counterpart: the rows of every driver arc
/// entry, the least `OUT` to `PAD` shift and the least shift of all. Either check that fails
/// fails the whole.
pub fn judge(aged: &NodeTables, fresh: &NodeTables) -> Result<(Vec<ShiftRow>, f64, f64)> {
    let rows = shift_rows(&delay_tables(aged, &DRIVER_ARCS).context("the aged view")?, &delay_tables(fresh, &DRIVER_ARCS).context("the fresh view")?, &DRIVER_ARCS)?;
    let shift = aged_shift(&rows, SHIFTED_ARC, AGED_SHIFT_BOUND);
    let least = not_faster(&rows);
    match (shift, least) {
        (Ok(shift), Ok(least)) => Ok((rows, shift, least)),
        (Err(error), Ok(_)) => Err(error.context("the aged-shift check")),
        (Ok(_), Err(error)) => Err(error.context("the aged-not-faster check")),
        (Err(shift), Err(least)) => bail!("the aged-shift check: {:#}; the aged-not-faster check: {:#}", shift, least),
    }
}

/// The aged view's derated tables, as `derate` wrote them.
pub fn aged_tables(view: &LoadedView, build: &Path) -> Result<NodeTables> {
    read_derated(&build.join("views").join(format!("{}.tables.json", view.name())), view)
}

/// The least ratio of the derated aged shift to the shift of direct runs at one point, and the
/// greatest: a factor of 1.5 either way, so that a shift doubled or halved (a wrong exponent, a
/// table taken twice) fails, and a shift of the other sign (a swapped sense) fails too.
pub const DIRECT_RATIO: (f64, f64) = (1.0 / 1.5, 1.5);

/// One edge of the aged shift at one point: from the derated tables and from direct runs.
#[derive(Clone, Debug, serde::Serialize)]
pub struct DirectShift {
    pub kind: String,
    pub slew: f64,
    pub load: f64,
    pub derated: f64,
    pub direct: f64,
    pub direct_fresh: f64,
    pub direct_aged: f64,
}

impl DirectShift {
    /// One line of the figures, as the check prints and fails with them.
    pub fn text(&self) -> String {
        format!(
            "{} at {} ns, {} pF: derated aged shift {:+.2} percent, direct {:+.2} percent (fresh {:.4}, aged {:.4})",
            self.kind,
            self.slew,
            self.load,
            100.0 * self.derated,
            100.0 * self.direct,
            self.direct_fresh,
            self.direct_aged
        )
    }
}

/// Judges each edge: the derated shift over the direct one within DIRECT_RATIO, both of one
/// sign. Returns the ratios; no row, a non-finite figure or a direct shift of zero fails.
pub fn judge_direct(rows: &[DirectShift]) -> Result<Vec<f64>> {
    if rows.is_empty() {
        bail!("no edge of the aged shift was run directly");
    }
    let mut ratios = Vec::new();
    for row in rows {
        if !(row.derated.is_finite() && row.direct.is_finite()) || row.direct == 0.0 {
            bail!("{} at {} ns, {} pF: the shifts {} (derated) and {} (direct) give no ratio", row.kind, row.slew, row.load, row.derated, row.direct);
        }
        let ratio = row.derated / row.direct;
        if !(ratio >= DIRECT_RATIO.0 && ratio <= DIRECT_RATIO.1) {
            bail!("{}: a ratio of {:.3}, outside {:.3} to {:.3}", row.text(), ratio, DIRECT_RATIO.0, DIRECT_RATIO.1);
        }
        ratios.push(ratio);
    }
    Ok(ratios)
}

/// `OUT` to `PAD` at one index point of the aged view, run directly at its point on the fresh
/// netlist (KLU) and on its own aged netlist (Sparse), each with the pad's capacitance measured
/// there, in run folders of their own (`build/aged_check/runs`). Returns both edges' shifts
/// from the direct runs beside those of the derated tables.
pub fn direct_shift(
    view: &LoadedView,
    aged: &NodeTables,
    fresh: &NodeTables,
    fresh_netlist: &Path,
    (slew, load): (f64, f64),
    modes: &characterise::config::Modes,
    jobs: usize,
    build: &Path,
) -> Result<Vec<DirectShift>> {
    let arc = find_arc(&view.arcs, SHIFTED_ARC)?;
    let (slews, loads) = view.sample.axes(arc)?;
    if !slews.contains(&slew) || !loads.contains(&load) {
        bail!("{} ns, {} pF is not an index point of {} in {}", slew, load, SHIFTED_ARC, view.spec.corner);
    }
    let aged_netlist = build.join("netlist").join(format!("{}.sp", view.spec.corner));
    if !aged_netlist.is_file() {
        bail!("no netlist {} for corner {}", aged_netlist.display(), view.spec.corner);
    }
    let mut arcs = characterise::config::ArcSet { arc: Vec::new(), capacitance: Vec::new() };
    let mut grids = std::collections::BTreeMap::new();
    grids.insert("shift".to_string(), characterise::config::Grid { slews: vec![slew], loads: vec![load] });
    arcs.arc.push(characterise::config::ArcSpec { grid: Some("shift".to_string()), ..arc.clone() });
    arcs.capacitance.extend(view.arcs.capacitance.iter().filter(|cap| cap.pin == arc.pin).cloned());
    let mut direct = Vec::new();
    for (netlist, age, klu) in [(fresh_netlist, 0.0, true), (aged_netlist.as_path(), view.target.age, false)] {
        let (pad, mut setup) = crate::pad_and_setup(&view.target.process, netlist, build, jobs)?;
        setup.runs = build.join("aged_check").join("runs");
        setup.numerics = characterise::decks::Numerics { trtol: view.spec.trtol, klu, ..characterise::decks::Numerics::SIGNOFF };
        let sample = characterise::config::Sample {
            grids: grids.clone(),
            slews: vec![slew],
            loads: vec![load],
            age,
            ..view.sample.clone()
        };
        sample.validate()?;
        let (mut nodes, _) = characterise::flow::characterise_nodes(&pad, modes, &arcs, &[sample], &setup)?;
        let node = nodes.pop().context("the direct run yielded no node")?;
        if let Some(failure) = node.failed.first() {
            bail!("the direct run of {} at {} years failed at {} ({}: {})", SHIFTED_ARC, age, failure.point, failure.measure, failure.log_line);
        }
        direct.push(node);
    }
    let entry = |tables: &NodeTables, kind: &str, at: (usize, usize)| -> Result<f64> {
        let tables = delay_tables(tables, &[SHIFTED_ARC])?;
        let table = tables.iter().find(|table| table.kind == kind).with_context(|| format!("no {}", kind))?;
        table.values.get(at.0).and_then(|row| row.get(at.1)).copied().with_context(|| format!("{} has no entry {:?}", kind, at))
    };
    let at = (
        slews.iter().position(|value| *value == slew).context("slew")?,
        loads.iter().position(|value| *value == load).context("load")?,
    );
    let mut rows = Vec::new();
    for kind in ["cell_rise", "cell_fall"] {
        let (derated_aged, derated_fresh) = (entry(aged, kind, at)?, entry(fresh, kind, at)?);
        let (direct_fresh, direct_aged) = (entry(&direct[0], kind, (0, 0))?, entry(&direct[1], kind, (0, 0))?);
        rows.push(DirectShift {
            kind: kind.to_string(),
            slew,
            load,
            derated: (derated_aged - derated_fresh) / derated_fresh,
            direct: (direct_aged - direct_fresh) / direct_fresh,
            direct_fresh,
            direct_aged,
        });
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use characterise::flow::ArcTables;

    /// A table set with OUT to PAD and the enable arc, every delay entry `scale` times a base
    /// table whose entries all differ; the enable arc's by `enable` times.
    fn tables(scale: f64, enable: f64) -> NodeTables {
        let arc = |related: &str, timing_type: &str, factor: f64| ArcTables {
            pin: "PAD".into(),
            related_pin: related.into(),
            timing_type: timing_type.into(),
            timing_sense: "positive_unate".into(),
            when: String::new(),
            index_1: vec![0.01, 1.5],
            index_2: vec![2.4, 6.0, 15.6],
            tables: [("cell_rise", 1.0), ("cell_fall", 1.1)]
                .into_iter()
                .map(|(kind, edge)| (kind.to_string(), vec![vec![2.0 * edge * factor, 2.5 * edge * factor, 4.0 * edge * factor], vec![2.6 * edge * factor, 3.1 * edge * factor, 4.7 * edge * factor]]))
                .collect(),
        };
        NodeTables {
            node: "tt_080C_1v80_3v30_5y".into(),
            process: "tt".into(),
            core: 1.8,
            io: 3.3,
            temp: 80.0,
            age: 5.0,
            capacitances: Vec::new(),
            arcs: vec![arc("OUT", "combinational", scale), arc("OE_N", "three_state_enable", enable)],
            failed: Vec::new(),
            key: String::new(),
            points: Vec::new(),
            retried: Vec::new(),
            netlist_sha256: String::new(),
        }
    }

    #[test]
    fn an_aged_view_five_percent_slower_passes_and_one_just_short_fails() {
        let fresh = tables(1.0, 1.0);
        let (rows, shift, least) = judge(&tables(1.05, 1.0), &fresh).unwrap();
        assert_eq!(rows.len(), 24);
        assert!((shift - 0.05).abs() < 1e-12 && least.abs() < 1e-12, "{} {}", shift, least);
        let error = format!("{:#}", judge(&tables(1.0499, 1.0), &fresh).unwrap_err());
        assert!(error.contains("aged-shift"), "{}", error);
    }

    #[test]
    fn a_faster_enable_fails_the_not_faster_check_alone() {
        let fresh = tables(1.0, 1.0);
        let error = format!("{:#}", judge(&tables(1.08, 0.999), &fresh).unwrap_err());
        assert!(error.contains("aged-not-faster") && !error.contains("aged-shift"), "{}", error);
        // both at once name both
        let error = format!("{:#}", judge(&tables(0.99, 0.999), &fresh).unwrap_err());
        assert!(error.contains("aged-not-faster") && error.contains("aged-shift"), "{}", error);
        // the two views the other way round: the fresh one is no aged view
        assert!(judge(&fresh, &tables(1.08, 1.01)).is_err());
    }

    fn direct(derated: f64, direct: f64) -> DirectShift {
        DirectShift { kind: "cell_rise".into(), slew: 0.01, load: 2.4, derated, direct, direct_fresh: 2.0, direct_aged: 2.0 * (1.0 + direct) }
    }

    #[test]
    fn the_direct_shift_holds_within_a_factor_of_one_and_a_half() {
        // 0.12 against 0.08 is exactly 1.5, and 0.08 against 0.12 exactly 1/1.5
        assert!(judge_direct(&[direct(0.12, 0.08), direct(0.08, 0.12)]).is_ok());
        // just past each end, first and last
        for bad in [direct(0.1201, 0.08), direct(0.0799, 0.12)] {
            assert!(judge_direct(&[direct(0.08, 0.08), bad.clone()]).is_err());
            assert!(judge_direct(&[bad, direct(0.08, 0.08)]).is_err());
        }
        // a shift doubled, halved, or of the other sense
        for bad in [direct(0.16, 0.08), direct(0.04, 0.08), direct(-0.08, 0.08), direct(0.08, -0.08)] {
            assert!(judge_direct(&[bad]).is_err());
        }
        // nothing run, or no ratio to take
        assert!(judge_direct(&[]).is_err());
        assert!(judge_direct(&[direct(0.08, 0.0)]).is_err());
        assert!(judge_direct(&[direct(f64::NAN, 0.08)]).is_err());
    }

    #[test]
    fn a_missing_view_or_arc_fails() {
        let mut short = tables(1.08, 1.01);
        short.arcs.retain(|arc| arc.related_pin == "OUT");
        assert!(judge(&short, &tables(1.0, 1.0)).is_err());
        assert!(judge(&tables(1.08, 1.01), &short).is_err());
        let mut no_fall = tables(1.08, 1.01);
        no_fall.arcs[0].tables.remove("cell_fall");
        assert!(judge(&no_fall, &tables(1.0, 1.0)).is_err());
        assert!(delay_tables(&tables(1.0, 1.0), &["OUT:PAD"]).is_err());
    }
}
