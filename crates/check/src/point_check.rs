use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::interp::bilinear;
use crate::median::normalise_when;
use liberty::ast::Group;
use liberty::table::{table_from_group, Table};

/// A table entry agrees with a direct run within this share of the run or DELTA_PS.
pub const SHARE: f64 = 0.05;
pub const DELTA_PS: f64 = 2.0;

#[derive(Clone, Debug, Serialize)]
pub struct PointRow {
    pub table: String,
    pub slew: f64,
    pub load: f64,
    /// The view's table interpolated at the point, in library time units.
    pub view: f64,
    /// The direct ngspice run, in library time units.
    pub spice: f64,
    pub relative: f64,
    pub allowed: f64,
    pub pass: bool,
}

/// Tables that a timing group of each type must hold; a disable has no output slew.
pub fn table_kinds(timing_type: &str) -> Result<&'static [&'static str]> {
    match timing_type {
        "combinational" | "three_state_enable" => Ok(&["cell_rise", "cell_fall", "rise_transition", "fall_transition"]),
        "three_state_disable" => Ok(&["cell_rise", "cell_fall"]),
        other => bail!("timing_type {} is not compared", other),
    }
}

/// The tables of one timing group of a cell, by kind (cell_rise, ...).
pub fn arc_tables(
    library: &Group,
    cell: &str,
    pin: &str,
    related_pin: &str,
    timing_type: &str,
    when: &str,
) -> Result<BTreeMap<String, Table>> {
    let cell_group = library.group("cell", cell).with_context(|| format!("the view has no cell {}", cell))?;
    let pin_group = cell_group.group("pin", pin).with_context(|| format!("cell {} has no pin {}", cell, pin))?;
    let wanted = normalise_when(when);
    let timing = pin_group
        .groups("timing")
        .find(|timing| {
            timing.simple("related_pin").map(|value| value.text.trim()) == Some(related_pin)
                && timing.simple("timing_type").map(|value| value.text.trim()).unwrap_or("combinational") == timing_type
                && timing.simple("when").map(|value| normalise_when(&value.text)) == Some(wanted.clone())
        })
        .with_context(|| format!("pin {} has no {} timing from {} when {}", pin, timing_type, related_pin, when))?;
    let mut tables = BTreeMap::new();
    for kind in table_kinds(timing_type)? {
        let group = timing
            .groups(kind)
            .next()
            .with_context(|| format!("{} to {} has no {}", related_pin, pin, kind))?;
        tables.insert(kind.to_string(), table_from_group(group, library)?);
    }
    Ok(tables)
}

/// Compares the view at one point with a direct run. `spice` holds one value per table
/// kind in library time units; a kind missing on either side fails.
pub fn compare_point(
    tables: &BTreeMap<String, Table>,
    slew: f64,
    load: f64,
    spice: &BTreeMap<String, f64>,
    time_unit_ps: f64,
) -> Result<Vec<PointRow>> {
    if tables.is_empty() {
        bail!("no table to compare");
    }
    let mut rows = Vec::new();
    for (kind, table) in tables {
        let measured = *spice.get(kind).with_context(|| format!("the direct run has no {}", kind))?;
        if !measured.is_finite() || measured <= 0.0 {
            bail!("the direct run gave {} for {}", measured, kind);
        }
        let view = bilinear(table, slew, load).with_context(|| format!("{} at slew {} load {}", kind, slew, load))?;
        let allowed = (SHARE * measured).max(DELTA_PS / time_unit_ps);
        let pass = (view - measured).abs() <= allowed;
        rows.push(PointRow {
            table: kind.clone(),
            slew,
            load,
            view,
            spice: measured,
            relative: (view - measured) / measured,
            allowed,
            pass,
        });
    }
    Ok(rows)
}

/// Fails when any row misses, naming the one furthest off.
pub fn verdict(rows: &[PointRow]) -> Result<()> {
    if rows.is_empty() {
        bail!("the point check compared nothing");
    }
    let mut worst: Option<&PointRow> = None;
    for row in rows {
        if !row.relative.is_finite() {
            bail!("{} at slew {} load {} gave no finite difference", row.table, row.slew, row.load);
        }
        if worst.is_none_or(|seen| row.relative.abs() > seen.relative.abs()) {
            worst = Some(row);
        }
    }
    if let Some(row) = rows.iter().find(|row| !row.pass) {
        let worst = worst.unwrap_or(row);
        bail!(
            "{} at slew {} load {}: view {:.5} against ngspice {:.5} ({:+.2} percent, allowed {:.5})",
            worst.table,
            worst.slew,
            worst.load,
            worst.view,
            worst.spice,
            100.0 * worst.relative,
            worst.allowed
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table {
        // corners all differ
        Table { index_1: vec![0.1, 1.0], index_2: vec![2.0, 4.0, 8.0], values: vec![vec![1.0, 1.5, 2.5], vec![1.2, 1.8, 3.1]] }
    }

    fn tables() -> BTreeMap<String, Table> {
        [("cell_rise".to_string(), table())].into_iter().collect()
    }

    fn spice(value: f64) -> BTreeMap<String, f64> {
        [("cell_rise".to_string(), value)].into_iter().collect()
    }

    #[test]
    fn interpolates_off_the_grid_in_both_axes_and_in_the_last_interval() {
        // slew 0.55 is halfway, load 6 is halfway along the last interval: (2.5 + 3.1) / 2 and (1.5 + 1.8) / 2
        let rows = compare_point(&tables(), 0.55, 6.0, &spice(2.225), 1000.0).unwrap();
        assert!((rows[0].view - 2.225).abs() < 1e-12);
        assert!(rows[0].pass);
    }

    #[test]
    fn bound_is_five_percent_or_two_ps() {
        // view 1.0 at the first corner
        let just_inside = compare_point(&tables(), 0.1, 2.0, &spice(1.0 / 1.0499), 1000.0).unwrap();
        assert!(just_inside[0].pass);
        let just_past = compare_point(&tables(), 0.1, 2.0, &spice(1.0 / 1.0501), 1000.0).unwrap();
        assert!(!just_past[0].pass);
        assert!(verdict(&just_past).is_err());
        let below = compare_point(&tables(), 0.1, 2.0, &spice(1.0527), 1000.0).unwrap();
        assert!(!below[0].pass);
        // a small value falls back to 2 ps
        let tiny: BTreeMap<String, Table> = [(
            "cell_rise".to_string(),
            Table { index_1: vec![0.1, 1.0], index_2: vec![2.0, 4.0], values: vec![vec![0.010, 0.011], vec![0.012, 0.013]] },
        )]
        .into_iter()
        .collect();
        assert!(compare_point(&tiny, 0.1, 2.0, &spice(0.0119), 1000.0).unwrap()[0].pass);
        assert!(!compare_point(&tiny, 0.1, 2.0, &spice(0.0121), 1000.0).unwrap()[0].pass);
    }

    #[test]
    fn verdict_names_the_worst_in_either_order() {
        let mut small = compare_point(&tables(), 0.1, 2.0, &spice(0.99), 1000.0).unwrap();
        let mut large = compare_point(&tables(), 0.1, 2.0, &spice(0.80), 1000.0).unwrap();
        small[0].table = "small".into();
        large[0].table = "large".into();
        let forward = verdict(&[small[0].clone(), large[0].clone()]).unwrap_err().to_string();
        let backward = verdict(&[large[0].clone(), small[0].clone()]).unwrap_err().to_string();
        assert!(forward.starts_with("large") && backward.starts_with("large"), "{} / {}", forward, backward);
    }

    const VIEW: &str = "library (v) {
        lu_table_template (t) { variable_1 : input_net_transition; index_1 (\"0.1, 1\"); variable_2 : total_output_net_capacitance; index_2 (\"2, 4\"); }
        cell (c) { pin (PAD) {
            timing () { related_pin : \"OE_N\"; timing_type : three_state_enable; when : \"A\";
                cell_rise (t) { values (\"1, 2\", \"3, 4\"); } cell_fall (t) { values (\"1, 2\", \"3, 4\"); }
                rise_transition (t) { values (\"1, 2\", \"3, 4\"); } fall_transition (t) { values (\"1, 2\", \"3, 4\"); } }
            timing () { related_pin : \"OE_N\"; timing_type : three_state_disable; when : \"A\";
                cell_rise (t) { values (\"5, 6\", \"7, 8\"); } cell_fall (t) { values (\"5, 6\", \"7, 9\"); } } } } }";

    #[test]
    fn finds_the_timing_group_of_each_type() {
        let library = liberty::parse_str(VIEW, "view").unwrap();
        let disable = arc_tables(&library, "c", "PAD", "OE_N", "three_state_disable", "A").unwrap();
        assert_eq!(disable.keys().collect::<Vec<_>>(), vec!["cell_fall", "cell_rise"]);
        assert_eq!(disable["cell_fall"].values[1][1], 9.0);
        let enable = arc_tables(&library, "c", "PAD", "OE_N", "three_state_enable", "A").unwrap();
        assert_eq!(enable.len(), 4);
        assert!(arc_tables(&library, "c", "PAD", "OE_N", "combinational", "A").is_err());
        assert!(arc_tables(&library, "c", "PAD", "OE_N", "three_state_disable", "B").is_err());
        let cut = VIEW.replace("cell_fall (t) { values (\"5, 6\", \"7, 9\"); }", "");
        let library = liberty::parse_str(&cut, "view").unwrap();
        assert!(arc_tables(&library, "c", "PAD", "OE_N", "three_state_disable", "A").is_err());
    }

    #[test]
    fn missing_or_garbled_inputs_fail() {
        assert!(compare_point(&tables(), 0.1, 2.0, &BTreeMap::new(), 1000.0).is_err());
        assert!(compare_point(&tables(), 0.1, 2.0, &spice(f64::NAN), 1000.0).is_err());
        assert!(compare_point(&tables(), 0.1, 2.0, &spice(-1.0), 1000.0).is_err());
        assert!(compare_point(&tables(), 0.1, 9.0, &spice(1.0), 1000.0).is_err());
        assert!(compare_point(&BTreeMap::new(), 0.1, 2.0, &spice(1.0), 1000.0).is_err());
        assert!(verdict(&[]).is_err());
    }
}
