use std::collections::BTreeSet;

use anyhow::{bail, Context, Result};
use liberty::ast::Group;

/// Checks whose miss fails CI and may never stand on the pending list, by their key's check
/// part with case, `-` and `_` ignored: the kit median (`compare` is its command), the
/// held-out, point and unseen checks, the timed path, and signoff's `arcs`.
const GATES: [&str; 11] = [
    "kitmedian",
    "median",
    "compare",
    "heldout",
    "heldoutcheck",
    "pointcheck",
    "point",
    "unseen",
    "timedpath",
    "path",
    "arcs",
];
/// signoff's own arcs check, where a row may stand only when signoff itself cannot serve
/// the design: its reason starts with "tool:" and names the run that showed it.
const TOOL_GATES: [&str; 1] = ["arcs"];
/// Rows of an arc, cell or corner that is left out of every written view, which may carry the
/// figure it missed by.
const LEFT_OUT: [&str; 3] = ["arc", "cell", "corner"];

#[derive(Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

/// What the rows are held against: the file's name for messages, the run names of
/// `doc/results.md`, and every written view and committed sample with its file name.
pub struct Scope<'a> {
    pub file: &'a str,
    pub runs: &'a BTreeSet<String>,
    pub views: &'a [(String, Group)],
}

/// Reads signoff/pending: a key and a reason a row, comments and blank lines aside.
pub fn parse(text: &str) -> Result<Vec<Row>> {
    parse_named(text, "pending list")
}

fn parse_named(text: &str, file: &str) -> Result<Vec<Row>> {
    let mut rows: Vec<Row> = Vec::new();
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
            bail!("{}:{}: {} has no reason", file, number + 1, key);
        }
        let parts: Vec<&str> = key.split(':').collect();
        if parts.len() < 2 || parts.iter().any(|part| part.is_empty()) {
            bail!("{}:{}: '{}' is not NAME:CHECK or NAME:CHECK:ITEM", file, number + 1, key);
        }
        if let Some(first) = rows.iter().find(|row| row.key == key) {
            bail!("{}:{}: {} is listed twice (first at line {})", file, number + 1, key, first.line);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string(), line: number + 1 });
    }
    Ok(rows)
}

fn squeezed(text: &str) -> String {
    text.chars().filter(|c| c.is_ascii_alphanumeric()).map(|c| c.to_ascii_lowercase()).collect()
}

/// The run names of `doc/results.md`: the first column of its Runs table, where a cell may
/// name several runs separated by commas.
pub fn run_names(results: &str) -> Result<BTreeSet<String>> {
    let mut names = BTreeSet::new();
    let mut in_runs = false;
    for line in results.lines() {
        if line.starts_with("## ") {
            in_runs = line.trim() == "## Runs";
            continue;
        }
        if !in_runs || !line.starts_with('|') || line.starts_with("| Run ") || line.starts_with("|---") {
            continue;
        }
        let cell = line.trim_start_matches('|').split('|').next().unwrap_or_default();
        for name in cell.split(',').map(str::trim).filter(|name| !name.is_empty()) {
            names.insert(name.to_string());
        }
    }
    if names.is_empty() {
        bail!("the results hold no Runs table");
    }
    Ok(names)
}

fn names_a_run(reason: &str, runs: &BTreeSet<String>) -> bool {
    let words: Vec<&str> = reason
        .split(|c: char| !(c.is_ascii_alphanumeric() || c == '-' || c == '_'))
        .filter(|word| !word.is_empty())
        .collect();
    words.iter().any(|word| runs.contains(*word))
}

/// An `ark:arc:RELATED/PIN/TIMING_TYPE/WHEN` row's arc, when a view holds it.
fn held_by(item: &str, views: &[(String, Group)]) -> Option<String> {
    let mut parts = item.splitn(4, '/');
    let (Some(related), Some(pin), Some(kind)) = (parts.next(), parts.next(), parts.next()) else {
        return None;
    };
    let when = parts.next().map(crate::median::normalise_when);
    for (file, library) in views {
        for cell in library.groups("cell") {
            for pin_group in all_pins(cell).into_iter().filter(|group| group.name() == Some(pin)) {
                for timing in pin_group.groups("timing") {
                    let same = timing.simple("related_pin").map(|value| value.text.as_str()) == Some(related)
                        && timing.simple("timing_type").map(|value| value.text.as_str()).unwrap_or("combinational") == kind
                        && timing.simple("when").map(|value| crate::median::normalise_when(&value.text)) == when;
                    if same {
                        return Some(file.clone());
                    }
                }
            }
        }
    }
    None
}

fn all_pins(group: &Group) -> Vec<&Group> {
    let mut found = Vec::new();
    for child in group.all_groups() {
        match child.kind.as_str() {
            "pin" => found.push(child),
            "bus" | "bundle" => found.extend(all_pins(child)),
            _ => {}
        }
    }
    found
}

/// Fails when an accuracy gate stands on the list, whatever its key is spelled, when a `tool:`
/// row names no run of the results, or when a row lists as left out an arc that a written
/// view or committed sample holds. Errors name the file and line.
pub fn check(text: &str, context: &Scope) -> Result<Vec<Row>> {
    let rows = parse_named(text, context.file)?;
    for row in &rows {
        let at = format!("{}:{}", context.file, row.line);
        let parts: Vec<&str> = row.key.split(':').collect();
        let check = squeezed(parts[1]);
        let tool_row = row.reason.starts_with("tool:");
        if tool_row && !names_a_run(&row.reason, context.runs) {
            bail!("{}: {} is a tool: row that names no run of doc/results.md", at, row.key);
        }
        if parts[0] == "ark" && LEFT_OUT.contains(&parts[1]) {
            if parts[1] == "arc" {
                let item = parts[2..].join(":");
                if let Some(file) = held_by(&item, context.views) {
                    bail!("{}: {} stands as left out, but {} holds that arc", at, row.key, file);
                }
            }
            continue;
        }
        if GATES.iter().any(|gate| check == *gate) && !(TOOL_GATES.contains(&check.as_str()) && tool_row) {
            bail!("{}: {} is an accuracy gate; a miss there fails CI and is never pending", at, row.key);
        }
    }
    Ok(rows)
}

/// Reads the results and the views for `check`: every `.lib` under each folder that exists.
pub fn load_views(folders: &[&std::path::Path]) -> Result<Vec<(String, Group)>> {
    let mut views = Vec::new();
    for folder in folders.iter().filter(|folder| folder.is_dir()) {
        let mut paths: Vec<std::path::PathBuf> = std::fs::read_dir(folder)
            .with_context(|| format!("listing {}", folder.display()))?
            .map(|entry| entry.map(|entry| entry.path()))
            .collect::<std::io::Result<_>>()?;
        paths.sort();
        for path in paths.into_iter().filter(|path| path.extension().is_some_and(|extension| extension == "lib")) {
            let library = liberty::parse_file(&path).with_context(|| format!("reading {}", path.display()))?;
            views.push((path.display().to_string(), library));
        }
    }
    Ok(views)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn runs() -> BTreeSet<String> {
        ["run-1", "kit-median-6", "ci-8core-17"].iter().map(|name| name.to_string()).collect()
    }

    fn view() -> Vec<(String, Group)> {
        let text = "library (v) { cell (c) { pin (PAD) { direction : inout; \
                    timing () { related_pin : \"OUT\"; timing_type : combinational; when : \"!OE_N & DM[2]\"; } } } }";
        vec![("doc/samples/v.lib".to_string(), liberty::parse_str(text, "v").unwrap())]
    }

    fn checked(text: &str) -> Result<Vec<Row>> {
        let (runs, views) = (runs(), view());
        check(text, &Scope { file: "signoff/pending", runs: &runs, views: &views })
    }

    fn refused(text: &str, words: &str) {
        let error = format!("{:#}", checked(text).unwrap_err());
        assert!(error.contains(words), "'{}' lacks '{}'", error, words);
    }

    #[test]
    fn rows_with_reasons_pass() {
        let text = "# open\ngpiov2:reference  tool: N/A for the pad (ci-8core-17)\n\nark:arc:OE_N/PAD  not built yet\n";
        let rows = checked(text).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!((rows[1].key.as_str(), rows[1].line), ("ark:arc:OE_N/PAD", 4));
    }

    #[test]
    fn gates_are_refused_however_spelled() {
        for row in [
            "ark:kit_median:cell_rise  35 percent",
            "ark:kit-median:cell_rise  11 percent over",
            "ark:compare:cell_rise  11 percent over",
            "ark:point_check:OUT-PAD  6.1 percent over the 5 percent bound",
            "ark:held_out_check:tt_100C  disable 7 percent off",
            "ark:HeldOut:tt_065C  missed",
            "ark:timed_path  no path",
            "ark:Timed-Path:IN  2 percent over",
            "gpiov2:arcs:tt/OUT  6 percent off",
            "ark:unseen:tt  missed",
            "ark:kit_median:cell_rise  tool: reason (doc/results.md, run-1)",
        ] {
            refused(&format!("# head\n{}\n", row), "signoff/pending:2:");
        }
    }

    #[test]
    fn tool_rows_name_a_run() {
        assert!(checked("gpiov2:arcs:tt/OUT  tool: its decks differ (doc/results.md, run-1)\n").is_ok());
        refused("gpiov2:arcs:tt/OUT  tool: its decks differ (doc/results.md)\n", "names no run");
        refused("gpiov2:reference  tool: N/A for the pad\n", "names no run");
        // a run's name inside another word is not the run
        refused("gpiov2:reference  tool: N/A (xrun-1y)\n", "names no run");
        refused("gpiov2:arcs:tt/OUT  its decks differ (doc/results.md, run-1)\n", "accuracy gate");
    }

    #[test]
    fn a_left_out_arc_may_carry_its_figure_unless_a_view_holds_it() {
        assert!(checked("ark:arc:PAD/IN/combinational/!IB_MODE_SEL  kit median 10.7 percent over\n").is_ok());
        assert!(checked("ark:corner:ss_ss_100C_1v60_1v65  kit median 12 percent over\n").is_ok());
        refused("ark:arc:OUT/PAD/combinational/!OE_N&DM[2]  kit median 11 percent over\n", "doc/samples/v.lib holds that arc");
        // another when is another arc, a negation included
        assert!(checked("ark:arc:OUT/PAD/combinational/!OE_N&DM[1]  not built yet\n").is_ok());
        assert!(checked("ark:arc:OUT/PAD/combinational/!OE_N&!DM[2]  not built yet\n").is_ok());
        assert!(checked("ark:arc:OUT/PAD/combinational/OE_N&DM[2]  not built yet\n").is_ok());
    }

    #[test]
    fn garbled_rows_fail_with_their_line() {
        refused("ark:arc:OUT\n", "signoff/pending:1: ark:arc:OUT has no reason");
        refused("# a\njustaword  reason\n", "signoff/pending:2:");
        refused("ark::x  reason\n", "not NAME:CHECK");
        refused("ark:a  one\nark:a  two\n", "signoff/pending:2: ark:a is listed twice (first at line 1)");
    }

    #[test]
    fn run_names_come_from_the_runs_table() {
        let text = "# Results\n\n## Runs\n\n| Run | Commit | Command | Wall time |\n|---|---|---|---|\n\
                    | ci-8core-17 | 290a22d | `bash .ci/run` | 37 min |\n| kit-median-7, point-check-4 | x | y | z |\n\n## Other\n\n| not-a-run | a |\n";
        let names = run_names(text).unwrap();
        assert_eq!(names.into_iter().collect::<Vec<_>>(), vec!["ci-8core-17", "kit-median-7", "point-check-4"]);
        assert!(run_names("# Results\n\nno table\n").is_err());
    }
}
