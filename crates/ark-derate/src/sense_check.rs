use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};

use characterise::config::{ArcSet, ArcSpec, Grid, Modes, Sample};
use characterise::derate::node_sample;
use characterise::flow::{characterise_nodes, file_sha256, NodeTables};
use characterise::sense::{self, Report, Scope, Sense};

use crate::held_out::{find_arc, LoadedView, SenseSpec};

/// The report's sense at the sense point of one table and interval beside the direct runs'.
#[derive(Clone, Debug)]
pub struct SenseRow {
    pub table: String,
    pub cold: f64,
    pub hot: f64,
    /// The direct runs at the two temperatures, in library time units, and their change.
    pub direct_cold: f64,
    pub direct_hot: f64,
    pub direct: f64,
    /// The report's change at the same entry, and its senses of the halves that hold the load.
    pub reported: f64,
    pub halves: Vec<Sense>,
    pub failure: Option<String>,
}

/// The nodes of a store made on `netlist` at one supply pair and age, with every temperature
/// of `temps`.
pub fn pair_nodes(store: &[NodeTables], netlist: &Path, spec: &SenseSpec, age: f64) -> Result<Vec<NodeTables>> {
    let sha = file_sha256(netlist)?;
    let mut nodes = Vec::new();
    for &temp in &spec.temps {
        let found: Vec<&NodeTables> = store
            .iter()
            .filter(|node| node.netlist_sha256 == sha && node.core == spec.core && node.io == spec.io && node.age == age && node.temp == temp)
            .collect();
        match found.as_slice() {
            [single] => nodes.push((*single).clone()),
            [] => bail!("the store holds no node at {:.2}/{:.2} V, {} C, {} y made on {}", spec.core, spec.io, temp, age, netlist.display()),
            _ => bail!("the store holds {} nodes at {:.2}/{:.2} V, {} C, {} y", found.len(), spec.core, spec.io, temp, age),
        }
    }
    Ok(nodes)
}

/// Whether the sense of a half may hold an entry of the direct runs' sense: a flat entry lies
/// in any half, a rising one in a rising or mixed half.
fn half_holds(half: Sense, direct: Sense) -> bool {
    match direct {
        Sense::Flat => true,
        Sense::Rises => matches!(half, Sense::Rises | Sense::Mixed),
        Sense::Falls => matches!(half, Sense::Falls | Sense::Mixed),
        Sense::Mixed => false,
    }
}

/// The report's sense at the sense point against the direct runs, table by table and interval
/// by interval: the entry's sense must be the direct runs' (flat inside the dead band), and
/// each half that holds the load must allow it.
pub fn compare(report: &Report, arc_label: &str, spec: &SenseSpec, direct: &[NodeTables]) -> Result<Vec<SenseRow>> {
    let mut rows = Vec::new();
    if direct.len() != spec.temps.len() {
        bail!("{} direct runs for {} temperatures", direct.len(), spec.temps.len());
    }
    for table in sense::DELAY_TABLES {
        for two in direct.windows(2) {
            let (cold, hot) = (&two[0], &two[1]);
            // library units, as the store's tables
            let value = |node: &NodeTables| -> Result<f64> {
                let arc = node.arcs.first().with_context(|| format!("the direct run at {} gave no table", node.node))?;
                let found = arc.tables.get(table).and_then(|rows| rows.first()).and_then(|row| row.first());
                found.copied().with_context(|| format!("the direct run at {} gave no {}", node.node, table))
            };
            let (direct_cold, direct_hot) = (value(cold)?, value(hot)?);
            let direct_change = sense::change(direct_cold, direct_hot)?;
            let row = report
                .rows
                .iter()
                .find(|row| row.arc == arc_label && row.table == table && row.cold == cold.temp && row.hot == hot.temp)
                .with_context(|| format!("the report has no {} {} from {} to {} C", arc_label, table, cold.temp, hot.temp))?;
            let reported = row.entry(spec.slew, spec.load)?;
            let mut halves = Vec::new();
            for half in [&row.small, &row.large].into_iter().flatten() {
                if half.loads.contains(&spec.load) {
                    halves.push(half.sense);
                }
            }
            if halves.is_empty() {
                bail!("no half of {} {} holds the load {}", arc_label, table, spec.load);
            }
            let expected = sense::sense_of(direct_change);
            let failure = if sense::sense_of(reported) != expected {
                Some(format!("the report reads {} where the direct runs {}", sense::sense_of(reported).word(), expected.word()))
            } else if let Some(half) = halves.iter().find(|half| !half_holds(**half, expected)) {
                Some(format!("a half that holds the load reads {} where the direct runs {}", half.word(), expected.word()))
            } else {
                None
            };
            rows.push(SenseRow {
                table: table.to_string(),
                cold: cold.temp,
                hot: hot.temp,
                direct_cold,
                direct_hot,
                direct: direct_change,
                reported,
                halves,
                failure,
            });
        }
    }
    Ok(rows)
}

/// Runs the sense point directly at each temperature of the view's sense check, on the
/// netlist of the view's corner and outside the grid store (runs and stored points of its
/// own under `build/sense/`), the pad's capacitance first.
pub fn direct_runs(view: &LoadedView, arc: &ArcSpec, modes: &Modes, jobs: usize, build: &Path) -> Result<Vec<NodeTables>> {
    let spec = view.spec.sense.as_ref().context("the view has no sense check")?;
    let netlist = build.join("netlist").join(format!("{}.sp", view.spec.corner));
    let (pad, mut setup) = crate::pad_and_setup(&view.target.process, &netlist, build, jobs)?;
    setup.runs = build.join("sense").join("runs");
    let mut arcs = ArcSet { arc: vec![ArcSpec { grid: Some("sense".to_string()), ..arc.clone() }], capacitance: Vec::new() };
    arcs.capacitance.extend(view.arcs.capacitance.iter().filter(|cap| cap.pin == arc.pin).cloned());
    let grids: BTreeMap<String, Grid> = [("sense".to_string(), Grid { slews: vec![spec.slew], loads: vec![spec.load] })].into_iter().collect();
    let point = Sample { slews: vec![spec.slew], loads: vec![spec.load], grids, ..view.sample.clone() };
    let samples: Vec<Sample> = view.sense_nodes().iter().map(|node| node_sample(&point, node)).collect();
    let (nodes, stats) = characterise_nodes(&pad, modes, &arcs, &samples, &setup)?;
    eprintln!("sense check direct runs: {}", crate::run_summary(&stats));
    for node in &nodes {
        if let Some(failure) = node.failed.first() {
            bail!("the direct run at {} failed: {} at {} ({}: {})", node.node, failure.arc, failure.point, failure.measure, failure.log_line);
        }
    }
    Ok(nodes)
}

/// The whole check of one view: the report over the store's nodes of the sense pair, written
/// with its plot and figures under `build/sense/`, against the direct runs.
pub fn sense_check(view: &LoadedView, modes: &Modes, jobs: usize, build: &Path) -> Result<Vec<SenseRow>> {
    let spec = view.spec.sense.as_ref().with_context(|| format!("view {} has no sense check", view.spec.corner))?;
    let arc = find_arc(&view.arcs, &spec.arc)?.clone();
    let netlist = build.join("netlist").join(format!("{}.sp", view.spec.corner));
    let store = sense::store_nodes(&build.join("grid").join(&view.target.process))?;
    let nodes = pair_nodes(&store, &netlist, spec, view.target.age)?;
    let report = sense::report(&nodes, Scope::Store)?;

    let folder = build.join("sense");
    let name = format!("{}_{:.2}v_{:.2}v", view.target.process, spec.core, spec.io).replace('.', "p");
    let kit = liberty::parse_file(&crate::kit_liberty(&view.target.process)?)?;
    let header = liberty::header_facts(&kit)?;
    let title = format!("{:.2}/{:.2} V over the grid store, made on {}", spec.core, spec.io, netlist.display());
    characterise::publish::write_atomic(&folder.join(format!("{}.md", name)), sense::markdown(&report, &title)?.as_bytes())?;
    characterise::publish::write_atomic(&folder.join(format!("{}.json", name)), serde_json::to_string_pretty(&report)?.as_bytes())?;
    let plot = folder.join(format!("{}.png", name));
    sense::plot(&sense::series(&nodes)?, Path::new(sense::PLOT_FONT), &header.time_unit.text, &plot)?;
    let image = image::open(&plot).with_context(|| format!("{} does not open as an image", plot.display()))?;
    eprintln!("wrote {} ({} x {} pixels) and its report beside it", plot.display(), image.width(), image.height());

    let direct = direct_runs(view, &arc, modes, jobs, build)?;
    let label = nodes
        .first()
        .and_then(|node| node.arcs.iter().find(|tables| tables.is_of(&arc)))
        .map(sense::arc_name)
        .with_context(|| format!("the store's nodes hold no {}", spec.arc))?;
    compare(&report, &label, spec, &direct)
}

pub fn print_and_judge(rows: &[SenseRow]) -> Result<()> {
    println!(
        "{:<10} {:>12} {:>11} {:>11} {:>9} {:>10}  {:<15} verdict",
        "table", "interval C", "direct cold", "direct hot", "direct %", "report %", "halves"
    );
    for row in rows {
        let halves: Vec<&str> = row.halves.iter().map(|half| half.word()).collect();
        println!(
            "{:<10} {:>12} {:>11.5} {:>11.5} {:>9.3} {:>10.3}  {:<15} {}",
            row.table,
            format!("{} to {}", row.cold, row.hot),
            row.direct_cold,
            row.direct_hot,
            100.0 * row.direct,
            100.0 * row.reported,
            halves.join(", "),
            row.failure.as_deref().unwrap_or("same sense")
        );
    }
    if rows.is_empty() {
        bail!("the sense check compared nothing");
    }
    let failed = rows.iter().filter(|row| row.failure.is_some()).count();
    if failed > 0 {
        bail!("{} of {} senses of the report differ from the direct runs", failed, rows.len());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use characterise::flow::ArcTables;
    use characterise::sense::report;

    fn spec() -> SenseSpec {
        SenseSpec { core: 1.8, io: 3.3, temps: vec![65.0, 100.0], arc: "OUT:PAD:combinational".into(), slew: 0.01, load: 2.4 }
    }

    fn node(temp: f64, values: Vec<Vec<f64>>, loads: Vec<f64>) -> NodeTables {
        let arc = ArcTables {
            pin: "PAD".into(),
            related_pin: "OUT".into(),
            timing_type: "combinational".into(),
            timing_sense: "positive_unate".into(),
            when: "!OE_N".into(),
            index_1: vec![0.01; values.len()].iter().enumerate().map(|(row, slew)| slew + row as f64).collect(),
            index_2: loads,
            tables: [("cell_rise".to_string(), values.clone()), ("cell_fall".to_string(), values)].into_iter().collect(),
        };
        NodeTables {
            node: format!("tt_{}C", temp),
            process: "tt".into(),
            core: 1.8,
            io: 3.3,
            temp,
            age: 0.0,
            capacitances: Vec::new(),
            arcs: vec![arc],
            failed: Vec::new(),
            key: String::new(),
            points: Vec::new(),
            retried: Vec::new(),
            netlist_sha256: "sha".into(),
        }
    }

    /// The store's tables: 2 slews x 3 loads, the small half rising by `small` and the
    /// large one by `large`.
    fn store(small: f64, large: f64) -> Vec<NodeTables> {
        let cold = vec![vec![2.0, 3.0, 4.0], vec![2.5, 3.5, 4.5]];
        let hot: Vec<Vec<f64>> = cold.iter().map(|row| vec![row[0] * (1.0 + small), row[1], row[2] * (1.0 + large)]).collect();
        vec![node(65.0, cold, vec![2.4, 6.0, 15.6]), node(100.0, hot, vec![2.4, 6.0, 15.6])]
    }

    /// The direct runs: one entry at each temperature.
    fn direct(cold: f64, hot: f64) -> Vec<NodeTables> {
        vec![node(65.0, vec![vec![cold]], vec![2.4]), node(100.0, vec![vec![hot]], vec![2.4])]
    }

    const LABEL: &str = "OUT to PAD combinational when !OE_N";

    fn failures(store_nodes: &[NodeTables], runs: &[NodeTables]) -> Vec<Option<String>> {
        let found = report(store_nodes, Scope::Store).unwrap();
        compare(&found, LABEL, &spec(), runs).unwrap().into_iter().map(|row| row.failure).collect()
    }

    #[test]
    fn the_same_sense_passes_and_the_other_fails_in_both_orders() {
        assert_eq!(failures(&store(0.02, 0.03), &direct(2.0, 2.04)), vec![None, None]);
        assert_eq!(failures(&store(-0.02, -0.03), &direct(2.0, 1.96)), vec![None, None]);
        // a report that reads a rise where the direct runs fall, and the other way round
        assert!(failures(&store(0.02, 0.03), &direct(2.0, 1.96)).iter().all(Option::is_some));
        assert!(failures(&store(-0.02, -0.03), &direct(2.0, 2.04)).iter().all(Option::is_some));
    }

    #[test]
    fn a_change_inside_the_dead_band_must_read_flat() {
        // the direct runs move by 0.4 percent, so the entry must read flat
        assert_eq!(failures(&store(0.004, 0.03), &direct(2.0, 2.008)), vec![None, None]);
        assert!(failures(&store(0.006, 0.03), &direct(2.0, 2.008)).iter().all(Option::is_some));
        // and just outside it, it must not
        assert!(failures(&store(0.004, 0.03), &direct(2.0, 2.012)).iter().all(Option::is_some));
    }

    #[test]
    fn a_mixed_half_holds_a_rising_entry_and_a_falling_half_does_not() {
        // the small half holds 2.4 and 6.0 pF: +2 percent and flat
        assert_eq!(failures(&store(0.02, -0.03), &direct(2.0, 2.04)), vec![None, None]);
        let mut nodes = store(0.02, -0.03);
        // 6.0 pF falls too, so the small half is mixed
        for row in nodes[1].arcs[0].tables.values_mut() {
            row[0][1] *= 0.9;
        }
        let found = report(&nodes, Scope::Store).unwrap();
        let rows = compare(&found, LABEL, &spec(), &direct(2.0, 2.04)).unwrap();
        assert_eq!(rows[0].halves, vec![Sense::Mixed]);
        assert!(rows[0].failure.is_none());
        assert!(!half_holds(Sense::Falls, Sense::Rises));
        assert!(!half_holds(Sense::Flat, Sense::Rises));
        assert!(half_holds(Sense::Falls, Sense::Flat));
    }

    #[test]
    fn a_missing_table_or_node_fails() {
        let found = report(&store(0.02, 0.03), Scope::Store).unwrap();
        assert!(compare(&found, "IN to PAD", &spec(), &direct(2.0, 2.04)).is_err());
        assert!(compare(&found, LABEL, &spec(), &direct(2.0, 2.04)[..1]).is_err());
        let mut empty = direct(2.0, 2.04);
        empty[1].arcs.clear();
        assert!(compare(&found, LABEL, &spec(), &empty).is_err());
        let off_grid = SenseSpec { load: 3.0, ..spec() };
        assert!(compare(&found, LABEL, &off_grid, &direct(2.0, 2.04)).is_err());
        assert!(print_and_judge(&[]).is_err());
    }
}
