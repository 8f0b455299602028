use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::flow::{read_node, ArcTables, NodeTables};
use crate::grid::TEMPERATURE_RANGE;

/// A change of delay smaller than this share is flat: the numerical error of our decks,
/// taken as the 0.5 percent that signoff's own decks moved between time steps.
pub const DEAD_BAND: f64 = 0.005;

/// The tables whose sense the report gives.
pub const DELAY_TABLES: [&str; 2] = ["cell_rise", "cell_fall"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
pub enum Sense {
    Rises,
    Falls,
    Flat,
    /// Rising and falling entries in one half or table.
    Mixed,
}

impl Sense {
    pub fn word(self) -> &'static str {
        match self {
            Sense::Rises => "rises",
            Sense::Falls => "falls",
            Sense::Flat => "flat",
            Sense::Mixed => "mixed",
        }
    }
}

/// The relative change of a delay from the colder node to the hotter one.
pub fn change(cold: f64, hot: f64) -> Result<f64> {
    if !(cold.is_finite() && hot.is_finite() && cold > 0.0 && hot > 0.0) {
        bail!("delays of {} and {} give no sense", cold, hot);
    }
    Ok((hot - cold) / cold)
}

/// The sense of one relative change, flat inside the dead band.
pub fn sense_of(change: f64) -> Sense {
    if change.abs() < DEAD_BAND {
        Sense::Flat
    } else if change > 0.0 {
        Sense::Rises
    } else {
        Sense::Falls
    }
}

/// The sense of several changes: mixed when they hold a rise and a fall, otherwise the one
/// they hold, and flat when every change is.
pub fn sense_of_all(changes: &[f64]) -> Result<Sense> {
    if changes.is_empty() {
        bail!("no change to give a sense to");
    }
    let rises = changes.iter().any(|&change| sense_of(change) == Sense::Rises);
    let falls = changes.iter().any(|&change| sense_of(change) == Sense::Falls);
    Ok(match (rises, falls) {
        (true, true) => Sense::Mixed,
        (true, false) => Sense::Rises,
        (false, true) => Sense::Falls,
        (false, false) => Sense::Flat,
    })
}

/// Columns of the small-load and the large-load half of a table with `loads` columns; the
/// middle column of an odd count lies in both.
pub fn halves(loads: usize) -> (Vec<usize>, Vec<usize>) {
    let small = (0..loads.div_ceil(2)).collect();
    let large = (loads / 2..loads).collect();
    (small, large)
}

/// The changes of one half of a table over a temperature interval.
#[derive(Clone, Debug, Serialize)]
pub struct Half {
    pub loads: Vec<f64>,
    pub sense: Sense,
    pub least: f64,
    pub most: f64,
    /// Mean delay of the half at the colder and the hotter node, in library units.
    pub cold_mean: f64,
    pub hot_mean: f64,
}

fn half(loads: &[f64], columns: &[usize], cold: &[Vec<f64>], hot: &[Vec<f64>]) -> Result<Half> {
    let mut changes = Vec::new();
    let (mut cold_sum, mut hot_sum) = (0.0, 0.0);
    for (cold_row, hot_row) in cold.iter().zip(hot) {
        for &column in columns {
            let (Some(&before), Some(&after)) = (cold_row.get(column), hot_row.get(column)) else {
                bail!("a table has no column {}", column);
            };
            changes.push(change(before, after)?);
            cold_sum += before;
            hot_sum += after;
        }
    }
    let count = changes.len() as f64;
    Ok(Half {
        loads: columns.iter().map(|&column| loads[column]).collect(),
        sense: sense_of_all(&changes)?,
        least: changes.iter().copied().fold(f64::INFINITY, f64::min),
        most: changes.iter().copied().fold(f64::NEG_INFINITY, f64::max),
        cold_mean: cold_sum / count,
        hot_mean: hot_sum / count,
    })
}

/// One arc's delay table at one supply pair and age, over one temperature interval; or, for
/// a pair with one temperature, that temperature alone and no sense.
#[derive(Clone, Debug, Serialize)]
pub struct Row {
    pub process: String,
    pub core: f64,
    pub io: f64,
    pub age: f64,
    pub arc: String,
    pub table: String,
    pub cold: f64,
    pub hot: f64,
    pub small: Option<Half>,
    pub large: Option<Half>,
    pub whole: Option<Sense>,
    /// Every entry's change: slew, load and relative change.
    pub entries: Vec<(f64, f64, f64)>,
}

impl Row {
    /// The change of the entry at an index point of the table.
    pub fn entry(&self, slew: f64, load: f64) -> Result<f64> {
        self.entries
            .iter()
            .find(|entry| entry.0 == slew && entry.1 == load)
            .map(|entry| entry.2)
            .with_context(|| format!("{} {} has no entry at slew {} and load {}", self.arc, self.table, slew, load))
    }

    pub fn supplies(&self) -> String {
        format!("{:.2}/{:.2} V", self.core, self.io)
    }
}

/// Whether one temperature of a supply pair fails the report (over a store) or is marked
/// as such (beside a view at a node temperature).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Scope {
    Store,
    View { temp: f64 },
}

/// The temperature report.
#[derive(Clone, Debug, Serialize)]
pub struct Report {
    pub rows: Vec<Row>,
    /// Temperatures of the nodes or the target outside -40 to 125 C.
    pub extrapolated: Vec<f64>,
}

pub fn arc_name(arc: &ArcTables) -> String {
    let when = if arc.when.is_empty() { String::new() } else { format!(" when {}", arc.when) };
    format!("{} to {} {}{}", arc.related_pin, arc.pin, arc.timing_type, when)
}

fn interval_rows(cold: &NodeTables, hot: &NodeTables, rows: &mut Vec<Row>) -> Result<()> {
    for arc in &cold.arcs {
        let other = hot
            .arcs
            .iter()
            .find(|other| arc.same_arc(other))
            .with_context(|| format!("{} has no {} that {} has", hot.node, arc_name(arc), cold.node))?;
        if other.index_1 != arc.index_1 || other.index_2 != arc.index_2 {
            bail!("{} has other indexes at {} and {}", arc_name(arc), cold.node, hot.node);
        }
        let (small, large) = halves(arc.index_2.len());
        for table in DELAY_TABLES {
            let Some(before) = arc.tables.get(table) else { continue };
            let after = other.tables.get(table).with_context(|| format!("{} has no {} at {}", arc_name(arc), table, hot.node))?;
            if before.len() != arc.index_1.len() || after.len() != arc.index_1.len() {
                bail!("{} {} does not fit its index at {} or {}", arc_name(arc), table, cold.node, hot.node);
            }
            let every: Vec<usize> = (0..arc.index_2.len()).collect();
            let whole = half(&arc.index_2, &every, before, after)?;
            let mut entries = Vec::new();
            for (row, slew) in arc.index_1.iter().enumerate() {
                for (column, load) in arc.index_2.iter().enumerate() {
                    entries.push((*slew, *load, change(before[row][column], after[row][column])?));
                }
            }
            rows.push(Row {
                process: cold.process.clone(),
                core: cold.core,
                io: cold.io,
                age: cold.age,
                arc: arc_name(arc),
                table: table.to_string(),
                cold: cold.temp,
                hot: hot.temp,
                small: Some(half(&arc.index_2, &small, before, after)?),
                large: Some(half(&arc.index_2, &large, before, after)?),
                whole: Some(whole.sense),
                entries,
            });
        }
    }
    Ok(())
}

/// The sense of every arc's delay tables in every temperature interval of every supply pair
/// and age that `nodes` hold, by table half.
pub fn report(nodes: &[NodeTables], scope: Scope) -> Result<Report> {
    if nodes.is_empty() {
        bail!("the temperature report has no node");
    }
    if let Some(node) = nodes.iter().find(|node| !node.failed.is_empty()) {
        bail!("node {} has failed points", node.node);
    }
    let mut rows = Vec::new();
    let mut extrapolated = Vec::new();
    for pair in pairs(nodes)? {
        if pair.len() < 2 {
            let only = pair[0];
            if scope == Scope::Store {
                bail!("{:.2}/{:.2} V at {} years has one temperature node ({}), which gives no sense", only.core, only.io, only.age, only.node);
            }
            for arc in &only.arcs {
                for table in DELAY_TABLES.iter().filter(|table| arc.tables.contains_key(**table)) {
                    rows.push(Row {
                        process: only.process.clone(),
                        core: only.core,
                        io: only.io,
                        age: only.age,
                        arc: arc_name(arc),
                        table: table.to_string(),
                        cold: only.temp,
                        hot: only.temp,
                        small: None,
                        large: None,
                        whole: None,
                        entries: Vec::new(),
                    });
                }
            }
        }
        for two in pair.windows(2) {
            interval_rows(two[0], two[1], &mut rows)?;
        }
        for node in pair.iter() {
            if (node.temp < TEMPERATURE_RANGE.0 || node.temp > TEMPERATURE_RANGE.1) && !extrapolated.contains(&node.temp) {
                extrapolated.push(node.temp);
            }
        }
    }
    if let Scope::View { temp } = scope {
        if (temp < TEMPERATURE_RANGE.0 || temp > TEMPERATURE_RANGE.1) && !extrapolated.contains(&temp) {
            extrapolated.push(temp);
        }
    }
    Ok(Report { rows, extrapolated })
}

/// Every node of a grid store's process folder.
pub fn store_nodes(folder: &Path) -> Result<Vec<NodeTables>> {
    let mut paths: Vec<_> = std::fs::read_dir(folder)
        .with_context(|| format!("reading the grid store {}", folder.display()))?
        .map(|entry| entry.map(|entry| entry.path()))
        .collect::<std::io::Result<_>>()?;
    paths.retain(|path| path.extension().is_some_and(|extension| extension == "json"));
    paths.sort();
    paths.iter().map(|path| read_node(path)).collect()
}

fn percent_range(half: &Half) -> String {
    if (half.most - half.least).abs() < 5e-5 {
        format!("{:+.1} %", 100.0 * half.least)
    } else {
        format!("{:+.1} to {:+.1} %", 100.0 * half.least, 100.0 * half.most)
    }
}

fn loads_text(loads: &[f64]) -> String {
    let items: Vec<String> = loads.iter().map(|load| format!("{}", load)).collect();
    items.join(", ")
}

/// One line of the plot: the mean delay of one half of an arc's delay table at each
/// temperature node of a supply pair.
#[derive(Clone, Debug, Serialize)]
pub struct Series {
    pub pair: String,
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

/// A supply pair's nodes, by process, netlist, supplies and age, coldest first.
fn pairs(nodes: &[NodeTables]) -> Result<Vec<Vec<&NodeTables>>> {
    let mut pairs: BTreeMap<String, Vec<&NodeTables>> = BTreeMap::new();
    for node in nodes {
        let key = format!("{} {} {:.4} {:.4} {:.4}", node.process, node.netlist_sha256, node.core, node.io, node.age);
        pairs.entry(key).or_default().push(node);
    }
    let mut found: Vec<Vec<&NodeTables>> = pairs.into_values().collect();
    for pair in found.iter_mut() {
        pair.sort_by(|one, other| one.temp.total_cmp(&other.temp));
        if pair.windows(2).any(|two| two[0].temp == two[1].temp) {
            bail!("{} and {} share a temperature", pair[0].node, pair[1].node);
        }
    }
    Ok(found)
}

/// The lines of the plot: every arc's delay tables, by half, at every temperature of every
/// supply pair.
pub fn series(nodes: &[NodeTables]) -> Result<Vec<Series>> {
    let mut lines = Vec::new();
    for pair in pairs(nodes)? {
        let first = pair[0];
        let name = format!("{} {:.2}/{:.2} V, {} y", first.process, first.core, first.io, first.age);
        for arc in &first.arcs {
            // the report names each arc's condition; the legend only where two arcs share pins and type
            let short = format!("{} to {} {}", arc.related_pin, arc.pin, arc.timing_type);
            let shared = first.arcs.iter().filter(|other| other.related_pin == arc.related_pin && other.pin == arc.pin && other.timing_type == arc.timing_type).count() > 1;
            let legend = if shared { arc_name(arc) } else { short };
            let (small, large) = halves(arc.index_2.len());
            for table in DELAY_TABLES.iter().filter(|table| arc.tables.contains_key(**table)) {
                for (half_name, columns) in [("small loads", &small), ("large loads", &large)] {
                    let mut points = Vec::new();
                    for node in &pair {
                        let other = node
                            .arcs
                            .iter()
                            .find(|other| arc.same_arc(other))
                            .with_context(|| format!("{} has no {}", node.node, arc_name(arc)))?;
                        let values = other.tables.get(*table).with_context(|| format!("{} has no {} of {}", node.node, table, arc_name(arc)))?;
                        let mut sum = 0.0;
                        let mut count = 0.0;
                        for row in values {
                            for &column in columns.iter() {
                                let value = *row.get(column).with_context(|| format!("{} of {} at {} is short", table, arc_name(arc), node.node))?;
                                if !(value.is_finite() && value > 0.0) {
                                    bail!("{} of {} at {} holds {}", table, arc_name(arc), node.node, value);
                                }
                                sum += value;
                                count += 1.0;
                            }
                        }
                        points.push((node.temp, sum / count));
                    }
                    lines.push(Series { pair: name.clone(), label: format!("{} {}, {}", legend, table, half_name), points });
                }
            }
        }
    }
    Ok(lines)
}

/// Where Debian's fonts-dejavu-core puts the face that the plot's text is set in.
pub const PLOT_FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";

static FONT: std::sync::OnceLock<std::result::Result<(), String>> = std::sync::OnceLock::new();

/// Draws delay against temperature as a PNG: one panel a supply pair, one line an arc's
/// table half. The text is set in the font at `font`, which must exist.
pub fn plot(lines: &[Series], font: &Path, time_unit: &str, output: &Path) -> Result<()> {
    use plotters::prelude::*;
    if lines.is_empty() {
        bail!("the plot has no line");
    }
    if !font.is_file() {
        bail!("the plot's font {} is missing (Debian: fonts-dejavu-core)", font.display());
    }
    let registered = FONT.get_or_init(|| {
        let bytes = std::fs::read(font).map_err(|error| format!("reading the plot's font {}: {}", font.display(), error))?;
        plotters::style::register_font("sans-serif", FontStyle::Normal, Box::leak(bytes.into_boxed_slice()))
            .map_err(|_| format!("{} is no font that the plot can use", font.display()))
    });
    if let Err(error) = registered {
        bail!("{}", error);
    }
    let mut panels: Vec<(&str, Vec<&Series>)> = Vec::new();
    for line in lines {
        match panels.iter_mut().find(|(pair, _)| *pair == line.pair) {
            Some((_, members)) => members.push(line),
            None => panels.push((line.pair.as_str(), vec![line])),
        }
    }
    if let Some(folder) = output.parent() {
        std::fs::create_dir_all(folder)?;
    }
    let temporary = output.with_extension("partial.png");
    {
        let height = 520 * panels.len() as u32;
        let root = BitMapBackend::new(&temporary, (1200, height)).into_drawing_area();
        root.fill(&WHITE).map_err(|error| anyhow::anyhow!("drawing {}: {}", output.display(), error))?;
        for ((pair, members), area) in panels.iter().zip(root.split_evenly((panels.len(), 1))) {
            let temps: Vec<f64> = members.iter().flat_map(|line| line.points.iter().map(|point| point.0)).collect();
            let delays: Vec<f64> = members.iter().flat_map(|line| line.points.iter().map(|point| point.1)).collect();
            let (low, high) = (temps.iter().copied().fold(f64::INFINITY, f64::min), temps.iter().copied().fold(f64::NEG_INFINITY, f64::max));
            let (least, most) = (delays.iter().copied().fold(f64::INFINITY, f64::min), delays.iter().copied().fold(f64::NEG_INFINITY, f64::max));
            let span = (high - low).max(10.0);
            let margin = ((most - least) * 0.1).max(0.05 * most);
            // the right part of each panel is left free for the legend
            let mut chart = ChartBuilder::on(&area)
                .caption(format!("Delay against temperature, {}", pair), ("sans-serif", 22))
                .margin(12)
                .x_label_area_size(40)
                .y_label_area_size(60)
                .build_cartesian_2d((low - 0.1 * span)..(high + 0.9 * span), (least - margin)..(most + margin))
                .map_err(|error| anyhow::anyhow!("drawing {}: {}", output.display(), error))?;
            chart
                .configure_mesh()
                .x_desc("temperature (C)")
                .y_desc(format!("mean delay of the half ({})", time_unit.trim_start_matches('1')))
                .label_style(("sans-serif", 14))
                .draw()
                .map_err(|error| anyhow::anyhow!("drawing {}: {}", output.display(), error))?;
            for (number, line) in members.iter().enumerate() {
                let colour = Palette99::pick(number).to_rgba();
                chart
                    .draw_series(LineSeries::new(line.points.clone(), colour.stroke_width(2)))
                    .map_err(|error| anyhow::anyhow!("drawing {}: {}", output.display(), error))?
                    .label(line.label.clone())
                    .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 18, y)], colour.stroke_width(2)));
                chart
                    .draw_series(line.points.iter().map(|&point| Circle::new(point, 3, colour.filled())))
                    .map_err(|error| anyhow::anyhow!("drawing {}: {}", output.display(), error))?;
            }
            chart
                .configure_series_labels()
                .background_style(WHITE.mix(0.8))
                .border_style(BLACK)
                .label_font(("sans-serif", 12))
                .position(SeriesLabelPosition::UpperRight)
                .draw()
                .map_err(|error| anyhow::anyhow!("drawing {}: {}", output.display(), error))?;
        }
        root.present().map_err(|error| anyhow::anyhow!("writing {}: {}", output.display(), error))?;
    }
    std::fs::rename(&temporary, output).with_context(|| format!("writing {}", output.display()))?;
    Ok(())
}

/// The report as a short Markdown table.
pub fn markdown(report: &Report, title: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Temperature sense: {}", title)?;
    writeln!(text)?;
    writeln!(
        text,
        "The sense of each delay table's change from the colder node to the hotter one, by load half; a change under {} percent is flat, and a half or table with rising and falling entries is mixed.",
        100.0 * DEAD_BAND
    )?;
    for temp in &report.extrapolated {
        writeln!(
            text,
            "\n{} C lies outside {} to {} C: extrapolated.",
            temp, TEMPERATURE_RANGE.0, TEMPERATURE_RANGE.1
        )?;
    }
    writeln!(text)?;
    writeln!(text, "| Supplies | Age | Arc | Table | Interval | Small loads | Large loads | Whole table |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    let mut alone: Vec<(String, f64, f64)> = Vec::new();
    for row in &report.rows {
        let (Some(small), Some(large), Some(whole)) = (&row.small, &row.large, row.whole) else {
            // a pair with one temperature node takes one line for all its arcs
            let pair = (row.supplies(), row.age, row.cold);
            if !alone.contains(&pair) {
                writeln!(text, "| {} | {} y | every arc | | {} C | | | one temperature |", pair.0, pair.1, pair.2)?;
                alone.push(pair);
            }
            continue;
        };
        writeln!(
            text,
            "| {} | {} y | {} | {} | {} to {} C | {} ({}; {} pF) | {} ({}; {} pF) | {} |",
            row.supplies(),
            row.age,
            row.arc,
            row.table,
            row.cold,
            row.hot,
            small.sense.word(),
            percent_range(small),
            loads_text(&small.loads),
            large.sense.word(),
            percent_range(large),
            loads_text(&large.loads),
            whole.word()
        )?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// One arc's cell_rise and cell_fall at a node, 2 slews x 3 loads (2.4, 6.0, 15.6 pF).
    fn node(temp: f64, rise: [[f64; 3]; 2], fall: [[f64; 3]; 2]) -> NodeTables {
        let table = |values: [[f64; 3]; 2]| values.iter().map(|row| row.to_vec()).collect::<Vec<_>>();
        let arc = ArcTables {
            pin: "PAD".into(),
            related_pin: "OUT".into(),
            timing_type: "combinational".into(),
            timing_sense: "positive_unate".into(),
            when: "!OE_N".into(),
            index_1: vec![0.01, 1.5],
            index_2: vec![2.4, 6.0, 15.6],
            tables: [("cell_rise".to_string(), table(rise)), ("cell_fall".to_string(), table(fall))].into_iter().collect(),
        };
        let name = crate::pad::Node { process: "tt".into(), core: 1.8, io: 3.3, temp, age: 0.0 }.name();
        NodeTables {
            node: name,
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
            netlist_sha256: String::new(),
        }
    }

    const COLD: [[f64; 3]; 2] = [[2.0, 3.0, 4.0], [2.5, 3.5, 4.5]];

    fn scaled(by: [f64; 3]) -> [[f64; 3]; 2] {
        let mut values = COLD;
        for row in values.iter_mut() {
            for (value, factor) in row.iter_mut().zip(by) {
                *value *= factor;
            }
        }
        values
    }

    #[test]
    fn flat_just_inside_the_dead_band_and_not_just_outside() {
        assert_eq!(sense_of(0.00499), Sense::Flat);
        assert_eq!(sense_of(-0.00499), Sense::Flat);
        assert_eq!(sense_of(0.00501), Sense::Rises);
        assert_eq!(sense_of(-0.00501), Sense::Falls);
        let inside = report(&[node(65.0, COLD, COLD), node(100.0, scaled([1.00499; 3]), scaled([0.99501; 3]))], Scope::Store).unwrap();
        assert!(inside.rows.iter().all(|row| row.whole == Some(Sense::Flat)), "{:?}", inside.rows);
        let outside = report(&[node(65.0, COLD, COLD), node(100.0, scaled([1.00501; 3]), scaled([0.99499; 3]))], Scope::Store).unwrap();
        assert_eq!(outside.rows[0].whole, Some(Sense::Rises));
        assert_eq!(outside.rows[1].whole, Some(Sense::Falls));
    }

    /// The small loads slow with heat and the large ones speed up, as the kit's ss rise delay
    /// does at 1.60/1.65 V; the middle load of three lies in both halves and moves by less
    /// than the dead band.
    #[test]
    fn halves_that_move_apart_make_a_mixed_table() {
        let hot = scaled([1.03, 1.002, 0.95]);
        for nodes in [vec![node(65.0, COLD, COLD), node(100.0, hot, hot)], vec![node(100.0, hot, hot), node(65.0, COLD, COLD)]] {
            let found = report(&nodes, Scope::Store).unwrap();
            assert_eq!(found.rows.len(), 2);
            let row = &found.rows[0];
            assert_eq!((row.cold, row.hot, row.table.as_str()), (65.0, 100.0, "cell_rise"));
            let (small, large) = (row.small.as_ref().unwrap(), row.large.as_ref().unwrap());
            assert_eq!((small.sense, large.sense, row.whole), (Sense::Rises, Sense::Falls, Some(Sense::Mixed)));
            assert_eq!(small.loads, vec![2.4, 6.0]);
            assert_eq!(large.loads, vec![6.0, 15.6]);
            // hand values: +3 percent and +0.2 percent in the small half, +0.2 and -5 in the large
            assert!((small.most - 0.03).abs() < 1e-12 && (small.least - 0.002).abs() < 1e-12, "{:?}", small);
            assert!((large.most - 0.002).abs() < 1e-12 && (large.least + 0.05).abs() < 1e-12, "{:?}", large);
            // the small half's mean delay: (2.0 + 3.0 + 2.5 + 3.5) / 4 = 2.75 ns cold
            assert!((small.cold_mean - 2.75).abs() < 1e-12);
        }
    }

    #[test]
    fn rising_and_falling_read_the_same_with_the_nodes_in_either_order() {
        let hot_rise = scaled([1.02, 1.03, 1.04]);
        let hot_fall = scaled([0.98, 0.97, 0.96]);
        let forward = report(&[node(65.0, COLD, COLD), node(100.0, hot_rise, hot_fall)], Scope::Store).unwrap();
        let backward = report(&[node(100.0, hot_rise, hot_fall), node(65.0, COLD, COLD)], Scope::Store).unwrap();
        for found in [forward, backward] {
            assert_eq!(found.rows[0].whole, Some(Sense::Rises));
            assert_eq!(found.rows[1].whole, Some(Sense::Falls));
        }
        // the colder node slower than the hotter one reads as a fall, whatever its place
        let inverted = report(&[node(100.0, COLD, COLD), node(65.0, hot_rise, hot_rise)], Scope::Store).unwrap();
        assert_eq!(inverted.rows[0].whole, Some(Sense::Falls));
    }

    #[test]
    fn one_temperature_fails_over_a_store_and_is_marked_beside_a_view() {
        let only = [node(100.0, COLD, COLD)];
        let error = report(&only, Scope::Store).unwrap_err().to_string();
        assert!(error.contains("one temperature node"), "{}", error);
        let marked = report(&only, Scope::View { temp: 100.0 }).unwrap();
        assert_eq!(marked.rows.len(), 2);
        assert!(marked.rows.iter().all(|row| row.whole.is_none()));
        let text = markdown(&marked, "view").unwrap();
        assert_eq!(text.matches("| one temperature |").count(), 1, "{}", text);
        assert!(marked.extrapolated.is_empty());
        let far = report(&only, Scope::View { temp: 130.0 }).unwrap();
        assert_eq!(far.extrapolated, vec![130.0]);
        assert!(markdown(&far, "view").unwrap().contains("130 C lies outside -40 to 125 C: extrapolated."));
        assert!(report(&[], Scope::Store).is_err());
    }

    #[test]
    fn a_missing_or_garbled_table_fails() {
        let mut missing = node(100.0, COLD, COLD);
        missing.arcs[0].tables.remove("cell_fall");
        assert!(report(&[node(65.0, COLD, COLD), missing], Scope::Store).is_err());
        let mut no_arc = node(100.0, COLD, COLD);
        no_arc.arcs.clear();
        assert!(report(&[node(65.0, COLD, COLD), no_arc], Scope::Store).is_err());
        let mut short = node(100.0, COLD, COLD);
        short.arcs[0].tables.get_mut("cell_rise").unwrap().pop();
        assert!(report(&[node(65.0, COLD, COLD), short], Scope::Store).is_err());
        let mut zero = COLD;
        zero[1][2] = 0.0;
        assert!(report(&[node(65.0, COLD, COLD), node(100.0, zero, COLD)], Scope::Store).is_err());
        let mut nan = COLD;
        nan[0][0] = f64::NAN;
        assert!(report(&[node(65.0, nan, COLD), node(100.0, COLD, COLD)], Scope::Store).is_err());
        let mut failed = node(100.0, COLD, COLD);
        failed.failed.push(crate::flow::FailedPoint { arc: "a".into(), point: "p".into(), measure: "m".into(), log_line: "l".into() });
        assert!(report(&[node(65.0, COLD, COLD), failed], Scope::Store).is_err());
        assert!(report(&[node(65.0, COLD, COLD), node(65.0, COLD, COLD)], Scope::Store).is_err());

        let folder = std::env::temp_dir().join(format!("ark_sense_store_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        crate::flow::write_node(&node(65.0, COLD, COLD), &folder).unwrap();
        std::fs::write(folder.join("tt").join("tt_100C_1v80_3v30_0y.json"), "{ not json").unwrap();
        assert!(store_nodes(&folder.join("tt")).is_err());
        assert!(store_nodes(&folder.join("nokit")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_plot_opens_as_an_image_with_a_line_per_half() {
        let hot = scaled([1.03, 1.002, 0.95]);
        let lines = series(&[node(100.0, hot, hot), node(65.0, COLD, COLD)]).unwrap();
        // 2 tables x 2 halves of one arc at one supply pair
        assert_eq!(lines.len(), 4);
        assert_eq!(lines[0].label, "OUT to PAD combinational cell_rise, small loads");
        // (2.0 + 3.0 + 2.5 + 3.5) / 4 at 65 C, and the same 3 and 0.2 percent slower at 100 C
        assert_eq!(lines[0].points[0], (65.0, 2.75));
        assert!((lines[0].points[1].1 - (2.0 * 1.03 + 3.0 * 1.002 + 2.5 * 1.03 + 3.5 * 1.002) / 4.0).abs() < 1e-12);
        let folder = std::env::temp_dir().join(format!("ark_sense_plot_{}", std::process::id()));
        let output = folder.join("sense.png");
        plot(&lines, Path::new(PLOT_FONT), "1ns", &output).unwrap();
        let image = image::open(&output).unwrap();
        assert_eq!((image.width(), image.height()), (1200, 520));
        assert!(!folder.join("sense.partial.png").exists());
        assert!(plot(&lines, &folder.join("nokit.ttf"), "1ns", &folder.join("other.png")).is_err());
        assert!(plot(&[], Path::new(PLOT_FONT), "1ns", &folder.join("other.png")).is_err());
        assert!(!folder.join("other.png").exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_halves_of_each_load_count() {
        assert_eq!(halves(1), (vec![0], vec![0]));
        assert_eq!(halves(2), (vec![0], vec![1]));
        assert_eq!(halves(3), (vec![0, 1], vec![1, 2]));
        assert_eq!(halves(4), (vec![0, 1], vec![2, 3]));
    }
}
