use anyhow::{bail, Context, Result};
use serde::Serialize;

const KINDS: [&str; 2] = ["cell_rise", "cell_fall"];

/// One delay table of one arc, named RELATED:PIN:TIMING_TYPE, with values[slew][load] in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct DelayTable {
    pub arc: String,
    pub kind: String, // cell_rise or cell_fall
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// One table entry of the aged view beside the same entry of the fresh view.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct ShiftRow {
    pub arc: String,
    pub kind: String,
    pub slew: f64,
    pub load: f64,
    pub fresh: f64,
    pub aged: f64,
    /// (aged - fresh) / fresh
    pub shift: f64,
}

// PAIRING

/// Pairs every cell_rise and cell_fall entry of the named arcs, in arc order as given,
/// then cell_rise before cell_fall, then slew and load in index order.
pub fn shift_rows(aged: &[DelayTable], fresh: &[DelayTable], arcs: &[&str]) -> Result<Vec<ShiftRow>> {
    if arcs.is_empty() {
        bail!("no arc named for the ageing checks");
    }
    for (number, arc) in arcs.iter().enumerate() {
        if arcs[..number].contains(arc) {
            bail!("arc {} is named twice", arc);
        }
    }

    let mut rows = Vec::new();
    for arc in arcs {
        for kind in KINDS {
            let aged_table = find(aged, "aged", arc, kind)?;
            let fresh_table = find(fresh, "fresh", arc, kind)?;
            check_table(aged_table, "aged")?;
            check_table(fresh_table, "fresh")?;
            if aged_table.index_1 != fresh_table.index_1 {
                bail!(
                    "{} {}: aged index_1 {:?} differs from fresh index_1 {:?}",
                    arc,
                    kind,
                    aged_table.index_1,
                    fresh_table.index_1
                );
            }
            if aged_table.index_2 != fresh_table.index_2 {
                bail!(
                    "{} {}: aged index_2 {:?} differs from fresh index_2 {:?}",
                    arc,
                    kind,
                    aged_table.index_2,
                    fresh_table.index_2
                );
            }

            for (row, slew) in fresh_table.index_1.iter().enumerate() {
                for (column, load) in fresh_table.index_2.iter().enumerate() {
                    let fresh_value = fresh_table.values[row][column];
                    let aged_value = aged_table.values[row][column];
                    let shift = (aged_value - fresh_value) / fresh_value;
                    if !shift.is_finite() {
                        bail!(
                            "{} {} at slew {} load {}: aged {} ns against fresh {} ns gives no finite shift",
                            arc,
                            kind,
                            slew,
                            load,
                            aged_value,
                            fresh_value
                        );
                    }
                    rows.push(ShiftRow {
                        arc: arc.to_string(),
                        kind: kind.to_string(),
                        slew: *slew,
                        load: *load,
                        fresh: fresh_value,
                        aged: aged_value,
                        shift,
                    });
                }
            }
        }
    }
    Ok(rows)
}

fn find<'a>(set: &'a [DelayTable], side: &str, arc: &str, kind: &str) -> Result<&'a DelayTable> {
    if set.is_empty() {
        bail!("the {} set is empty, so it has no {} {}", side, arc, kind);
    }
    let mut matches = set.iter().filter(|table| table.arc == arc && table.kind == kind);
    let table = matches.next().with_context(|| format!("the {} set has no {} {}", side, arc, kind))?;
    if matches.next().is_some() {
        bail!("the {} set holds {} {} more than once", side, arc, kind);
    }
    Ok(table)
}

fn check_table(table: &DelayTable, side: &str) -> Result<()> {
    let name = format!("{} {} {}", side, table.arc, table.kind);
    check_axis(&table.index_1).with_context(|| format!("{} index_1", name))?;
    check_axis(&table.index_2).with_context(|| format!("{} index_2", name))?;
    if table.values.len() != table.index_1.len() {
        bail!("{} has {} value rows for {} slews", name, table.values.len(), table.index_1.len());
    }
    for (line, slew) in table.values.iter().zip(&table.index_1) {
        if line.len() != table.index_2.len() {
            bail!("{} has {} values at slew {} for {} loads", name, line.len(), slew, table.index_2.len());
        }
        for (value, load) in line.iter().zip(&table.index_2) {
            if !value.is_finite() || *value <= 0.0 {
                bail!("{} holds {} at slew {} load {}", name, value, slew, load);
            }
        }
    }
    Ok(())
}

fn check_axis(axis: &[f64]) -> Result<()> {
    if axis.is_empty() {
        bail!("is empty");
    }
    if let Some(value) = axis.iter().find(|value| !value.is_finite()) {
        bail!("holds {}", value);
    }
    if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{:?} does not rise", axis);
    }
    Ok(())
}

// CHECKS

/// Aged-shift check: every entry of `arc` must slow down by at least `bound` (a fraction).
/// Returns the least shift of the arc.
pub fn aged_shift(rows: &[ShiftRow], arc: &str, bound: f64) -> Result<f64> {
    if !bound.is_finite() || bound <= 0.0 {
        bail!("aged-shift bound {} must be a positive fraction", bound);
    }
    let selected: Vec<&ShiftRow> = rows.iter().filter(|row| row.arc == arc).collect();
    if selected.is_empty() {
        bail!("the aged-shift check has no entry of arc {}", arc);
    }
    for kind in KINDS {
        if !selected.iter().any(|row| row.kind == kind) {
            bail!("the aged-shift check has no {} entry of arc {}", kind, arc);
        }
    }

    let least = least(&selected)?;
    if least.shift < bound {
        bail!("aged shift below {:.2} percent: {}", 100.0 * bound, describe(least));
    }
    Ok(least.shift)
}

/// Aged-not-faster check: no aged delay may lie below the fresh one. Returns the least shift.
pub fn not_faster(rows: &[ShiftRow]) -> Result<f64> {
    if rows.is_empty() {
        bail!("the aged-not-faster check compared nothing");
    }
    let all: Vec<&ShiftRow> = rows.iter().collect();
    let least = least(&all)?;
    if least.shift < 0.0 {
        bail!("aged delay below the fresh one: {}", describe(least));
    }
    Ok(least.shift)
}

/// The first row of least shift. A row whose shift does not follow from its own values is
/// refused, because a hand-built row with the sense swapped would otherwise pass.
fn least<'a>(rows: &[&'a ShiftRow]) -> Result<&'a ShiftRow> {
    let mut least: Option<&ShiftRow> = None;
    for row in rows {
        for (side, value) in [("aged", row.aged), ("fresh", row.fresh)] {
            if !value.is_finite() || value <= 0.0 {
                bail!("{} {} at slew {} load {}: {} delay is {}", row.arc, row.kind, row.slew, row.load, side, value);
            }
        }
        if row.shift != (row.aged - row.fresh) / row.fresh {
            bail!(
                "{} {} at slew {} load {}: shift {} does not follow from aged {} ns and fresh {} ns",
                row.arc,
                row.kind,
                row.slew,
                row.load,
                row.shift,
                row.aged,
                row.fresh
            );
        }
        if least.is_none_or(|seen| row.shift < seen.shift) {
            least = Some(row);
        }
    }
    least.context("no entry to compare")
}

fn describe(row: &ShiftRow) -> String {
    format!(
        "{} {} at slew {} load {}: aged {} ns against fresh {} ns ({} percent)",
        row.arc,
        row.kind,
        row.slew,
        row.load,
        row.aged,
        row.fresh,
        percent(row.shift)
    )
}

/// A shift in percent with two decimals; a nonzero shift that would print as zero
/// is written in exponent form so that its sign and size stay visible.
fn percent(shift: f64) -> String {
    let value = 100.0 * shift;
    if value != 0.0 && value.abs() < 0.005 {
        format!("{:+.2e}", value)
    } else {
        format!("{:+.2}", value)
    }
}

// REPORT

/// Least and largest shift of each arc and table kind, in row order.
pub fn markdown(rows: &[ShiftRow]) -> String {
    if rows.is_empty() {
        return "No entry was compared.\n".to_string();
    }
    let mut groups: Vec<(&str, &str)> = Vec::new();
    for row in rows {
        if !groups.contains(&(row.arc.as_str(), row.kind.as_str())) {
            groups.push((row.arc.as_str(), row.kind.as_str()));
        }
    }

    let mut text = String::from(
        "| Arc | Table | Entries | Least shift (%) | Least at | Largest shift (%) | Largest at |\n\
         |---|---|---:|---:|---|---:|---|\n",
    );
    for (arc, kind) in groups {
        let members: Vec<&ShiftRow> = rows.iter().filter(|row| row.arc == arc && row.kind == kind).collect();
        let mut least = members[0];
        let mut largest = members[0];
        for row in &members[1..] {
            if row.shift < least.shift {
                least = row;
            }
            if row.shift > largest.shift {
                largest = row;
            }
        }
        text.push_str(&format!(
            "| {} | {} | {} | {} | slew {}, load {} | {} | slew {}, load {} |\n",
            arc,
            kind,
            members.len(),
            percent(least.shift),
            least.slew,
            least.load,
            percent(largest.shift),
            largest.slew,
            largest.load
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const OUT: &str = "OUT:PAD:combinational";
    const OE: &str = "OE_N:PAD:three_state_enable";

    fn table(arc: &str, kind: &str, values: [[f64; 2]; 2]) -> DelayTable {
        DelayTable {
            arc: arc.to_string(),
            kind: kind.to_string(),
            index_1: vec![0.01, 1.5],
            index_2: vec![5.0, 50.0],
            values: values.iter().map(|line| line.to_vec()).collect(),
        }
    }

    fn even(value: f64) -> [[f64; 2]; 2] {
        [[value; 2]; 2]
    }

    /// Both kinds of both arcs, every entry at one value.
    fn set(value: f64) -> Vec<DelayTable> {
        [OUT, OE].iter().flat_map(|arc| KINDS.map(|kind| table(arc, kind, even(value)))).collect()
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn hand_computed_shift_and_swapped_sense() {
        let rows = shift_rows(&set(2.130), &set(2.000), &[OUT, OE]).unwrap();
        assert_eq!(rows.len(), 16);
        for row in &rows {
            assert!((100.0 * row.shift - 6.5).abs() < 1e-12, "{:?}", row);
        }
        assert!((aged_shift(&rows, OUT, 0.05).unwrap() - 0.065).abs() < 1e-14);
        assert!((not_faster(&rows).unwrap() - 0.065).abs() < 1e-14);

        // aged and fresh exchanged
        let swapped = shift_rows(&set(2.000), &set(2.130), &[OUT, OE]).unwrap();
        assert!((swapped[0].shift - (-0.13 / 2.13)).abs() < 1e-12);
        assert!(swapped[0].shift < 0.0);
        assert!(message(not_faster(&swapped)).contains("aged delay below the fresh one"));
        assert!(aged_shift(&swapped, OUT, 0.05).is_err());

        // a hand-built row with the sense swapped
        let mut flipped = rows[0].clone();
        std::mem::swap(&mut flipped.aged, &mut flipped.fresh);
        assert!(message(not_faster(&[flipped])).contains("does not follow"));
    }

    #[test]
    fn rows_come_in_arc_kind_slew_load_order() {
        let mut fresh = set(1.0);
        fresh.reverse();
        let rows = shift_rows(&set(1.1), &fresh, &[OE, OUT]).unwrap();
        let order: Vec<(&str, &str, f64, f64)> =
            rows.iter().map(|row| (row.arc.as_str(), row.kind.as_str(), row.slew, row.load)).collect();
        assert_eq!(order[0], (OE, "cell_rise", 0.01, 5.0));
        assert_eq!(order[1], (OE, "cell_rise", 0.01, 50.0));
        assert_eq!(order[2], (OE, "cell_rise", 1.5, 5.0));
        assert_eq!(order[4], (OE, "cell_fall", 0.01, 5.0));
        assert_eq!(order[8], (OUT, "cell_rise", 0.01, 5.0));
        assert_eq!(order[15], (OUT, "cell_fall", 1.5, 50.0));
    }

    #[test]
    fn aged_shift_bound_is_inclusive() {
        let mut aged = set(1.3125);
        aged[0] = table(OUT, "cell_rise", [[1.3125, 1.3125], [1.3125, 1.312375]]);
        let rows = shift_rows(&aged, &set(1.25), &[OUT]).unwrap();
        assert!((rows[3].shift - 0.0499).abs() < 1e-12);
        let error = message(aged_shift(&rows, OUT, 0.05));
        assert!(error.contains("cell_rise at slew 1.5 load 50") && error.contains("+4.99 percent"), "{}", error);

        // 0.0625 / 1.25 rounds to the same double as 0.05
        let rows = shift_rows(&set(1.3125), &set(1.25), &[OUT]).unwrap();
        assert_eq!(rows[0].shift, 0.05);
        assert_eq!(aged_shift(&rows, OUT, 0.05).unwrap(), 0.05);
    }

    #[test]
    fn not_faster_bound_is_inclusive() {
        let mut aged = set(1.0);
        aged[1] = table(OUT, "cell_fall", [[1.0, 1.0 - 1e-9], [1.0, 1.0]]);
        let rows = shift_rows(&aged, &set(1.0), &[OUT]).unwrap();
        assert!(rows[5].shift < 0.0 && rows[5].shift > -2e-9);
        let error = message(not_faster(&rows));
        assert!(error.contains("cell_fall at slew 0.01 load 50") && error.contains("e-7 percent"), "{}", error);

        let rows = shift_rows(&set(1.0), &set(1.0), &[OUT]).unwrap();
        assert_eq!(not_faster(&rows).unwrap(), 0.0);
    }

    #[test]
    fn least_is_named_first_and_last() {
        // least entry in the first row, then in the last row
        let mut first = set(1.08);
        first[0] = table(OUT, "cell_rise", [[1.01, 1.06], [1.07, 1.09]]);
        let mut last = set(1.08);
        last[1] = table(OUT, "cell_fall", [[1.09, 1.07], [1.06, 1.01]]);
        let first = shift_rows(&first, &set(1.0), &[OUT]).unwrap();
        let last = shift_rows(&last, &set(1.0), &[OUT]).unwrap();
        assert_eq!(first[0].aged, 1.01);
        assert_eq!(last[7].aged, 1.01);

        for (rows, place) in [(&first, "cell_rise at slew 0.01 load 5:"), (&last, "cell_fall at slew 1.5 load 50:")] {
            let mut reversed = rows.clone();
            reversed.reverse();
            for order in [rows, &reversed] {
                assert!((not_faster(order).unwrap() - 0.01).abs() < 1e-12);
                assert!((aged_shift(order, OUT, 0.005).unwrap() - 0.01).abs() < 1e-12);
                let error = message(aged_shift(order, OUT, 0.05));
                assert!(error.contains(place) && error.contains("aged 1.01 ns"), "{}", error);
            }
        }

        // the faster entry first, then last
        let mut aged = set(1.0);
        aged[0] = table(OUT, "cell_rise", [[0.98, 0.995], [1.0, 1.0]]);
        aged[1] = table(OUT, "cell_fall", [[1.0, 1.0], [0.995, 0.97]]);
        let rows = shift_rows(&aged, &set(1.0), &[OUT]).unwrap();
        let mut reversed = rows.clone();
        reversed.reverse();
        for order in [&rows, &reversed] {
            let error = message(not_faster(order));
            assert!(error.contains("cell_fall at slew 1.5 load 50: aged 0.97 ns"), "{}", error);
        }
        aged[0] = table(OUT, "cell_rise", [[0.97, 0.995], [1.0, 1.0]]);
        aged[1] = table(OUT, "cell_fall", [[1.0, 1.0], [0.995, 0.98]]);
        let rows = shift_rows(&aged, &set(1.0), &[OUT]).unwrap();
        let mut reversed = rows.clone();
        reversed.reverse();
        for order in [&rows, &reversed] {
            let error = message(not_faster(order));
            assert!(error.contains("cell_rise at slew 0.01 load 5: aged 0.97 ns"), "{}", error);
        }
    }

    #[test]
    fn markdown_names_least_and_largest() {
        let mut aged = set(2.13);
        aged[0] = table(OUT, "cell_rise", [[2.10, 2.13], [2.13, 2.20]]);
        let rows = shift_rows(&aged, &set(2.0), &[OUT]).unwrap();
        let mut reversed = rows.clone();
        reversed.reverse();
        for order in [&rows, &reversed] {
            let text = markdown(order);
            let rise = text.lines().find(|line| line.contains("| cell_rise |")).unwrap();
            assert_eq!(rise, "| OUT:PAD:combinational | cell_rise | 4 | +5.00 | slew 0.01, load 5 | +10.00 | slew 1.5, load 50 |");
            let fall = text.lines().find(|line| line.contains("| cell_fall |")).unwrap();
            assert!(fall.contains("| 4 | +6.50 |"), "{}", fall);
        }

        let mut aged = set(2.13);
        aged[0] = table(OUT, "cell_rise", [[2.20, 2.13], [2.13, 2.10]]);
        let rows = shift_rows(&aged, &set(2.0), &[OUT]).unwrap();
        let rise = markdown(&rows).lines().find(|line| line.contains("| cell_rise |")).unwrap().to_string();
        assert!(rise.contains("+5.00 | slew 1.5, load 50 | +10.00 | slew 0.01, load 5 |"), "{}", rise);
        assert!(markdown(&[]).contains("No entry"));
    }

    #[test]
    fn missing_tables_fail_naming_side() {
        let fresh = set(1.0);
        let aged = set(1.1);

        let error = message(shift_rows(&aged, &fresh, &[OUT, "IN:PAD:combinational"]));
        assert!(error.contains("aged set has no IN:PAD:combinational cell_rise"), "{}", error);

        let without_fall: Vec<DelayTable> =
            fresh.iter().filter(|table| !(table.arc == OE && table.kind == "cell_fall")).cloned().collect();
        let error = message(shift_rows(&aged, &without_fall, &[OE]));
        assert!(error.contains("fresh set has no OE_N:PAD:three_state_enable cell_fall"), "{}", error);

        let error = message(shift_rows(&[], &fresh, &[OUT]));
        assert!(error.contains("aged set is empty") && error.contains(OUT) && error.contains("cell_rise"), "{}", error);
        let error = message(shift_rows(&aged, &[], &[OUT]));
        assert!(error.contains("fresh set is empty") && error.contains(OUT), "{}", error);
    }

    #[test]
    fn garbled_tables_fail() {
        let fresh = set(1.0);
        let case = |change: &dyn Fn(&mut DelayTable)| {
            let mut aged = set(1.1);
            change(&mut aged[2]); // OE_N cell_rise
            message(shift_rows(&aged, &fresh, &[OUT, OE]))
        };
        let named = |error: &str| error.contains(OE) && error.contains("cell_rise") && error.contains("aged");

        for error in [
            case(&|table| table.index_1 = vec![0.01, 1.4]),
            case(&|table| table.index_2 = vec![5.0, 51.0]),
            case(&|table| table.values[1][0] = f64::NAN),
            case(&|table| table.values[0][1] = f64::INFINITY),
            case(&|table| table.values[1][1] = 0.0),
            case(&|table| table.values[0][0] = -1.2),
            case(&|table| {
                table.values[1].pop();
            }),
            case(&|table| table.values.push(vec![1.1, 1.1])),
            case(&|table| table.index_1 = vec![1.5, 0.01]),
            case(&|table| table.index_2 = vec![5.0, f64::NAN]),
            case(&|table| table.index_2.clear()),
        ] {
            assert!(named(&error), "{}", error);
        }

        let mut broken = fresh.clone();
        broken[0].values[0][0] = f64::NAN;
        let error = message(shift_rows(&set(1.1), &broken, &[OUT]));
        assert!(error.contains("fresh OUT:PAD:combinational cell_rise holds NaN at slew 0.01 load 5"), "{}", error);
    }

    #[test]
    fn arc_named_twice_fails() {
        let error = message(shift_rows(&set(1.1), &set(1.0), &[OUT, OE, OUT]));
        assert!(error.contains("arc OUT:PAD:combinational is named twice"), "{}", error);

        let mut aged = set(1.1);
        aged.push(table(OE, "cell_fall", even(1.2)));
        let error = message(shift_rows(&aged, &set(1.0), &[OE]));
        assert!(error.contains("aged set holds OE_N:PAD:three_state_enable cell_fall more than once"), "{}", error);
    }

    #[test]
    fn checks_that_cannot_decide_fail() {
        assert!(shift_rows(&set(1.1), &set(1.0), &[]).is_err());
        assert!(not_faster(&[]).is_err());

        let rows = shift_rows(&set(1.1), &set(1.0), &[OUT]).unwrap();
        assert!(message(aged_shift(&rows, OE, 0.05)).contains("no entry of arc OE_N:PAD:three_state_enable"));
        let rises: Vec<ShiftRow> = rows.iter().filter(|row| row.kind == "cell_rise").cloned().collect();
        assert!(message(aged_shift(&rises, OUT, 0.05)).contains("no cell_fall entry"));
        for bound in [f64::NAN, 0.0, -0.05] {
            assert!(aged_shift(&rows, OUT, bound).is_err());
        }

        let mut garbled = rows.clone();
        garbled[3].shift = f64::NAN;
        assert!(not_faster(&garbled).is_err());
        assert!(aged_shift(&garbled, OUT, 0.05).is_err());
        let mut garbled = rows.clone();
        garbled[2].fresh = 0.0;
        assert!(not_faster(&garbled).is_err());
    }
}
