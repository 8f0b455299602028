use std::collections::BTreeMap;
use std::fmt::Write;

use anyhow::{bail, Context, Result};
use serde::Serialize;

use characterise::sense::{change, halves, sense_of_all, Sense, DELAY_TABLES};
use check::median::{paired_entries, PairedEntry};
use liberty::ast::Group;

/// A half of the kit's table whose delay moves by more than this share between its two
/// temperatures must move the same way in ours.
pub const KIT_MOVE: f64 = 0.02;

const SLEW: &str = "input_net_transition";
const LOAD: &str = "total_output_net_capacitance";

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Side {
    pub sense: Sense,
    pub least: f64,
    pub most: f64,
}

impl Side {
    fn of(changes: &[f64]) -> Result<Side> {
        Ok(Side {
            sense: sense_of_all(changes)?,
            least: changes.iter().copied().fold(f64::INFINITY, f64::min),
            most: changes.iter().copied().fold(f64::NEG_INFINITY, f64::max),
        })
    }

    fn text(&self) -> String {
        if self.least == self.most {
            format!("{} {:+.2} %", self.sense.word(), 100.0 * self.least)
        } else {
            format!("{} {:+.2} to {:+.2} %", self.sense.word(), 100.0 * self.least, 100.0 * self.most)
        }
    }
}

/// One half of one delay table of one arc: our change from the cold view to the hot one beside
/// the kit's from its cold library to its hot one, at our index points.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct SenseRow {
    pub arc: String,
    pub table: String,
    pub half: &'static str,
    pub loads: Vec<f64>,
    pub ours: Side,
    pub kit: Side,
}

impl SenseRow {
    pub fn kit_moves(&self) -> bool {
        self.kit.least.abs().max(self.kit.most.abs()) > KIT_MOVE
    }

    pub fn disagrees(&self) -> bool {
        self.kit_moves() && self.ours.sense != self.kit.sense
    }
}

fn axis(entry: &PairedEntry, variable: &str) -> Result<f64> {
    entry
        .point
        .iter()
        .find(|point| point.variable == variable)
        .map(|point| point.value)
        .with_context(|| format!("{} {} has no {} index", entry.class, entry.table, variable))
}

fn arc_label(entry: &PairedEntry) -> String {
    match &entry.when {
        Some(when) => format!("{} when {}", entry.class, when),
        None => entry.class.clone(),
    }
}

type Changes = BTreeMap<(String, String), Vec<(f64, f64, f64, f64)>>;

/// Our sense and the kit's, side by side, for every half of every delay table of our cell:
/// our views at the cold and the hot temperature against the kit's libraries at the same two.
pub fn side_by_side(ours_cold: &Group, ours_hot: &Group, kit_cold: &Group, kit_hot: &Group, cell: &str) -> Result<Vec<SenseRow>> {
    let delays = |entries: Vec<PairedEntry>| -> Vec<PairedEntry> {
        entries.into_iter().filter(|entry| DELAY_TABLES.contains(&entry.table.as_str())).collect()
    };
    let cold = delays(paired_entries(ours_cold, kit_cold, cell).context("the cold view against the kit's cold library")?);
    let hot = delays(paired_entries(ours_hot, kit_hot, cell).context("the hot view against the kit's hot library")?);
    if cold.len() != hot.len() {
        bail!("the cold view has {} delay entries inside the kit's range and the hot one {}", cold.len(), hot.len());
    }
    if cold.is_empty() {
        bail!("no delay entry of our views lies inside the kit's index range");
    }

    let mut changes: Changes = BTreeMap::new();
    for before in &cold {
        let after = hot
            .iter()
            .find(|after| after.class == before.class && after.when == before.when && after.table == before.table && after.point == before.point)
            .with_context(|| format!("the hot view has no {} {} at {:?}", arc_label(before), before.table, before.point))?;
        changes.entry((arc_label(before), before.table.clone())).or_default().push((
            axis(before, SLEW)?,
            axis(before, LOAD)?,
            change(before.ours, after.ours)?,
            change(before.kit, after.kit)?,
        ));
    }

    let mut rows = Vec::new();
    for ((arc, table), entries) in changes {
        let mut loads: Vec<f64> = entries.iter().map(|entry| entry.1).collect();
        loads.sort_by(f64::total_cmp);
        loads.dedup();
        let (small, large) = halves(loads.len());
        for (half, columns) in [("small", small), ("large", large)] {
            let chosen: Vec<f64> = columns.iter().map(|&column| loads[column]).collect();
            let inside: Vec<&(f64, f64, f64, f64)> = entries.iter().filter(|entry| chosen.contains(&entry.1)).collect();
            let ours: Vec<f64> = inside.iter().map(|entry| entry.2).collect();
            let kit: Vec<f64> = inside.iter().map(|entry| entry.3).collect();
            rows.push(SenseRow { arc: arc.clone(), table: table.clone(), half, loads: chosen, ours: Side::of(&ours)?, kit: Side::of(&kit)? });
        }
    }
    Ok(rows)
}

/// The side-by-side table as Markdown.
pub fn markdown(rows: &[SenseRow], title: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Our temperature sense beside the kit's, {}\n", title)?;
    writeln!(
        text,
        "A half whose kit delay moves by more than {} percent and whose sense differs from ours is a disagreement.\n",
        100.0 * KIT_MOVE
    )?;
    writeln!(text, "| Arc | Table | Half (pF) | Ours | Kit | |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for row in rows {
        let loads: Vec<String> = row.loads.iter().map(|load| format!("{}", load)).collect();
        let verdict = if row.disagrees() {
            "disagree"
        } else if row.kit_moves() {
            "agree"
        } else {
            "kit within 2 %"
        };
        writeln!(text, "| {} | {} | {} {} | {} | {} | {} |", row.arc, row.table, row.half, loads.join(", "), row.ours.text(), row.kit.text(), verdict)?;
    }
    Ok(text)
}

/// A pending row for each disagreement, under `ark:kit_sense:{corner}:`.
pub fn pending_rows(rows: &[SenseRow], corner: &str, run: &str) -> Vec<String> {
    rows.iter()
        .filter(|row| row.disagrees())
        .map(|row| {
            let arc = row.arc.split(" when ").next().unwrap_or_default().replace(':', "/");
            format!(
                "ark:kit_sense:{}:{}/{}/{}  our sense {} against the kit's {} in the {} half ({}, doc/results.md)",
                corner,
                arc,
                row.table,
                row.half,
                row.ours.text(),
                row.kit.text(),
                row.half,
                run
            )
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// One arc with two slews and two loads; every entry differs.
    fn library(name: &str, rise: [[f64; 2]; 2], fall: [[f64; 2]; 2]) -> Group {
        let row = |values: [f64; 2]| format!("\"{}, {}\"", values[0], values[1]);
        let text = format!(
            "library ({name}) {{ time_unit : \"1ns\"; capacitive_load_unit (1, pf);
  lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }}
  cell (c) {{ pin (PAD) {{ direction : inout; timing () {{ related_pin : \"OUT\"; timing_type : combinational;
    cell_rise (t) {{ index_1 (\"0.01, 1.5\"); index_2 (\"4.0, 15.6\"); values ({}, {}); }}
    cell_fall (t) {{ index_1 (\"0.01, 1.5\"); index_2 (\"4.0, 15.6\"); values ({}, {}); }} }} }} }} }}",
            row(rise[0]),
            row(rise[1]),
            row(fall[0]),
            row(fall[1])
        );
        liberty::parse_str(&text, name).unwrap()
    }

    const COLD_RISE: [[f64; 2]; 2] = [[2.0, 4.0], [2.2, 4.4]];
    const COLD_FALL: [[f64; 2]; 2] = [[3.0, 5.0], [3.3, 5.5]];

    fn scaled(table: [[f64; 2]; 2], small: f64, large: f64) -> [[f64; 2]; 2] {
        [[table[0][0] * small, table[0][1] * large], [table[1][0] * small, table[1][1] * large]]
    }

    fn rows(ours_hot: Group, kit_hot: Group) -> Vec<SenseRow> {
        let ours_cold = library("ours_cold", COLD_RISE, COLD_FALL);
        let kit_cold = library("kit_cold", COLD_RISE, COLD_FALL);
        side_by_side(&ours_cold, &ours_hot, &kit_cold, &kit_hot, "c").unwrap()
    }

    fn find<'a>(rows: &'a [SenseRow], table: &str, half: &str) -> &'a SenseRow {
        rows.iter().find(|row| row.table == table && row.half == half).unwrap()
    }

    #[test]
    fn halves_carry_both_senses() {
        // ours: rise +5 % at the small load and -3 % at the large; kit: rise -4 % and +1 %
        let ours = library("ours_hot", scaled(COLD_RISE, 1.05, 0.97), scaled(COLD_FALL, 1.01, 1.0));
        let kit = library("kit_hot", scaled(COLD_RISE, 0.96, 1.01), scaled(COLD_FALL, 1.03, 0.97));
        let found = rows(ours, kit);
        assert_eq!(found.len(), 4);
        let small = find(&found, "cell_rise", "small");
        assert_eq!((small.ours.sense, small.kit.sense), (Sense::Rises, Sense::Falls));
        assert!((small.ours.least - 0.05).abs() < 1e-12 && (small.kit.most + 0.04).abs() < 1e-12);
        assert!(small.disagrees());
        // the kit moves 1 percent only, so a different sense is not a disagreement
        let large = find(&found, "cell_rise", "large");
        assert_eq!((large.ours.sense, large.kit.sense), (Sense::Falls, Sense::Rises));
        assert!(!large.kit_moves() && !large.disagrees());
        // ours is flat inside the dead band, the kit rises 3 percent
        let fall = find(&found, "cell_fall", "small");
        assert_eq!((fall.ours.sense, fall.kit.sense), (Sense::Rises, Sense::Rises));
        assert!(!fall.disagrees());
        let rows_text = pending_rows(&found, "ss_1v60_1v65", "inversion-1");
        assert_eq!(rows_text.len(), 2, "{:?}", rows_text);
        assert!(rows_text[0].starts_with("ark:kit_sense:ss_1v60_1v65:OUT/PAD/combinational/cell_fall/large"), "{:?}", rows_text);
    }

    #[test]
    fn kit_move_just_past_two_percent() {
        let flat = library("ours_hot", COLD_RISE, COLD_FALL);
        let inside = rows(flat.clone(), library("kit_hot", scaled(COLD_RISE, 1.0199, 1.0199), COLD_FALL));
        assert!(!find(&inside, "cell_rise", "small").disagrees());
        let past = rows(flat, library("kit_hot", scaled(COLD_RISE, 1.0201, 1.0201), COLD_FALL));
        assert!(find(&past, "cell_rise", "small").disagrees());
        // and the same with ours and the kit swapped
        let ours = library("ours_hot", scaled(COLD_RISE, 1.0201, 1.0201), COLD_FALL);
        let swapped = rows(ours, library("kit_hot", COLD_RISE, COLD_FALL));
        assert!(!find(&swapped, "cell_rise", "small").disagrees());
    }

    #[test]
    fn mismatched_or_missing_tables_fail() {
        let ours_cold = library("ours_cold", COLD_RISE, COLD_FALL);
        let kit_cold = library("kit_cold", COLD_RISE, COLD_FALL);
        let other_arc = liberty::parse_str(
            &liberty::write::write(&library("ours_hot", COLD_RISE, COLD_FALL)).replace("related_pin : \"OUT\"", "related_pin : \"OE_N\""),
            "other",
        )
        .unwrap();
        assert!(side_by_side(&ours_cold, &other_arc, &kit_cold, &kit_cold, "c").is_err());
        assert!(side_by_side(&ours_cold, &ours_cold, &kit_cold, &kit_cold, "nokit").is_err());
        let negative = library("ours_hot", scaled(COLD_RISE, -1.0, 1.0), COLD_FALL);
        assert!(side_by_side(&ours_cold, &negative, &kit_cold, &kit_cold, "c").is_err());
    }
}
