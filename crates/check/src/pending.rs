use anyhow::{bail, Result};


/// Checks whose miss fails CI and may never stand on the pending list.
const GATES: [&str; 5] = ["kit_median", "timed_path", "held_out", "unseen", "arcs"];
/// signoff's own arcs check, where a row may stand only when signoff itself cannot serve
/// the design: its reason starts with "tool:" and names the run that showed it.
const TOOL_GATES: [&str; 1] = ["arcs"];

#[derive(Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

/// Reads signoff/pending: a key and a reason a row, comments and blank lines aside.
pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (line, ""),
        };
        if reason.is_empty() {
            bail!("pending line {}: {} has no reason", number + 1, key);
        }
        let parts: Vec<&str> = key.split(':').collect();
        if parts.len() < 2 || parts.iter().any(|part| part.is_empty()) {
            bail!("pending line {}: '{}' is not NAME:CHECK or NAME:CHECK:ITEM", number + 1, key);
        }
        if rows.iter().any(|row: &Row| row.key == key) {
            bail!("pending line {}: {} is listed twice", number + 1, key);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// Fails when an accuracy gate stands on the list.
pub fn check(text: &str) -> Result<Vec<Row>> {
    let rows = parse(text)?;
    for row in &rows {
        let Some(check) = row.key.split(':').nth(1).map(str::to_ascii_lowercase) else {
            bail!("{} has no check part", row.key);
        };
        if !GATES.iter().any(|gate| check == *gate) {
            continue;
        }
        let tool_row = row.reason.starts_with("tool:") && row.reason.contains("doc/results.md");
        if !(TOOL_GATES.iter().any(|gate| check == *gate) && tool_row) {
            bail!("{} is an accuracy gate; a miss there fails CI and is never pending", row.key);
        }
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_with_reasons_pass() {
        let text = "# open\ngpiov2:reference  tool: N/A for the pad\n\nark:arc:OE_N/PAD  not built yet\n";
        let rows = check(text).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].key, "ark:arc:OE_N/PAD");
    }

    #[test]
    fn gates_are_refused() {
        assert!(check("ark:kit_median:cell_rise  35 percent\n").is_err());
        assert!(check("ark:timed_path  no path\n").is_err());
        assert!(check("gpiov2:arcs:tt/OUT  6 percent off\n").is_err());
        assert!(check("ark:held_out:tt_065C  missed\n").is_err());
        assert!(check("ark:kit_median:cell_rise  tool: reason (doc/results.md, run-1)\n").is_err());
    }

    #[test]
    fn signoff_arcs_only_as_a_tool_row_with_its_run() {
        assert!(check("gpiov2:arcs:tt/OUT  tool: its decks differ (doc/results.md, run-1)\n").is_ok());
        assert!(check("gpiov2:arcs:tt/OUT  tool: its decks differ\n").is_err());
        assert!(check("gpiov2:arcs:tt/OUT  its decks differ (doc/results.md, run-1)\n").is_err());
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(check("ark:arc:OUT\n").is_err());
        assert!(check("justaword  reason\n").is_err());
        assert!(check("ark::x  reason\n").is_err());
        assert!(check("ark:a  one\nark:a  two\n").is_err());
    }
}
