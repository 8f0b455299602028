use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Result};

pub const POINT_MARK: &str = "ARK_POINT";

#[derive(Debug, Clone, PartialEq)]
pub struct PointResult {
    pub index: usize,
    pub values: BTreeMap<String, f64>,
    /// Expected measure with no value, with the log line that reports the failure.
    pub failed: Vec<(String, String)>,
}

/// Splits `name = value ...` into the name and the value token. ngspice pads
/// the name and may follow the value with `targ=`, `trig=`, `at=` and the like.
fn result_line(line: &str) -> Option<(&str, &str)> {
    let (name, rest) = line.split_once('=')?;
    let name = name.trim();
    let mut chars = name.chars();
    let first = chars.next()?;
    if !(first.is_ascii_alphabetic() || first == '_') {
        return None;
    }
    if !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return None;
    }
    let value = rest.split_whitespace().next()?;
    Some((name, value))
}

fn number(name: &str, value: &str, line_number: usize) -> Result<f64> {
    let parsed: f64 = value
        .parse()
        .map_err(|_| anyhow!("log line {line_number}: {name} = '{value}' is not a number"))?;
    if !parsed.is_finite() {
        bail!("log line {line_number}: {name} = '{value}' is not finite");
    }
    Ok(parsed)
}

/// Name of the measure that a failure line reports, if it is one. ngspice 45
/// prints ` meas tran NAME ... failed!` on stdout and
/// `Error: measure  NAME  trig(TARG) : out of interval` on stderr.
fn failure_name(line: &str) -> Option<(&str, bool)> {
    let trimmed = line.trim();
    let mut tokens = trimmed.split_whitespace();
    let first = tokens.next()?;
    if trimmed.ends_with("failed!")
        && (first.eq_ignore_ascii_case("meas") || first.eq_ignore_ascii_case("measure"))
    {
        tokens.next()?;
        return Some((tokens.next()?, true));
    }
    if first == "Error:" && tokens.next()? == "measure" {
        return Some((tokens.next()?, false));
    }
    None
}

struct Block<'a> {
    index: usize,
    values: BTreeMap<String, f64>,
    failures: BTreeMap<String, &'a str>,
    /// ngspice's line when it stopped this point's transient on its time step.
    stop: Option<&'a str>,
}

/// What ngspice prints when it stops a transient because the time step fell below its
/// floor. A stop is told apart from a measure that missed its window by this line alone.
pub const STOP_MESSAGE: &str = "Timestep too small";

/// Splits a batch log into its points. Points must run 0, 1, 2, ...
fn blocks<'a>(log: &'a str, expected: &[&str]) -> Result<Vec<Block<'a>>> {
    let wanted: BTreeMap<String, &str> = expected
        .iter()
        .map(|name| (name.to_ascii_lowercase(), *name))
        .collect();
    if wanted.len() != expected.len() {
        bail!("expected measure names repeat (names are case-insensitive)");
    }

    let mut blocks: Vec<Block> = Vec::new();
    for (offset, line) in log.lines().enumerate() {
        let line_number = offset + 1;
        let line = line.trim_end_matches('\r');
        let mut tokens = line.split_whitespace();

        if tokens.next() == Some(POINT_MARK) {
            let field = tokens
                .next()
                .ok_or_else(|| anyhow!("log line {line_number}: {POINT_MARK} without a number"))?;
            if tokens.next().is_some() {
                bail!("log line {line_number}: unexpected text after {POINT_MARK} {field}");
            }
            let index: usize = field
                .parse()
                .map_err(|_| anyhow!("log line {line_number}: bad point number '{field}'"))?;
            if index != blocks.len() {
                bail!(
                    "log line {line_number}: point {index} where point {} was due",
                    blocks.len()
                );
            }
            blocks.push(Block {
                index,
                values: BTreeMap::new(),
                failures: BTreeMap::new(),
                stop: None,
            });
            continue;
        }

        if line.contains(STOP_MESSAGE) {
            let Some(block) = blocks.last_mut() else {
                bail!("log line {line_number}: a transient stopped before the first {POINT_MARK}");
            };
            block.stop.get_or_insert(line);
            continue;
        }
        let Some(block) = blocks.last_mut() else {
            continue;
        };
        if let Some((name, value)) = result_line(line) {
            if let Some(&spelling) = wanted.get(&name.to_ascii_lowercase()) {
                let parsed = number(name, value, line_number)?;
                if block.values.insert(spelling.to_string(), parsed).is_some() {
                    bail!(
                        "log line {line_number}: second value of {spelling} at point {}",
                        block.index
                    );
                }
            }
        } else if let Some((name, stdout_form)) = failure_name(line) {
            if let Some(&spelling) = wanted.get(&name.to_ascii_lowercase()) {
                let entry = block.failures.entry(spelling.to_string()).or_insert(line);
                if stdout_form {
                    *entry = line;
                }
            }
        }
    }
    Ok(blocks)
}

/// The measures of a block that ran to its end, or the name of one that has neither a
/// value nor a failure line.
fn complete(block: Block, expected: &[&str]) -> std::result::Result<PointResult, String> {
    let mut failed = Vec::new();
    for name in expected {
        if block.values.contains_key(*name) {
            continue;
        }
        let Some(line) = block.failures.get(*name) else {
            return Err(name.to_string());
        };
        failed.push((name.to_string(), line.trim().to_string()));
    }
    Ok(PointResult { index: block.index, values: block.values, failed })
}

/// Reads a batch log in which each table point k starts with `ARK_POINT k`.
/// Points must run 0, 1, 2, ... and every expected measure must have a value
/// or a failure line at each point. A transient that stopped on its time step is an error
/// here; `parse_run` tells such points apart.
pub fn parse_points(log: &str, expected: &[&str]) -> Result<Vec<PointResult>> {
    let blocks = blocks(log, expected)?;
    if blocks.is_empty() {
        bail!("the log has no {POINT_MARK} lines");
    }
    let mut points = Vec::with_capacity(blocks.len());
    for block in blocks {
        let index = block.index;
        if let Some(line) = block.stop {
            bail!("the transient of point {index} stopped: {}", line.trim());
        }
        let point = complete(block, expected)
            .map_err(|name| anyhow!("measure {name} at point {index} has neither a value nor a failure line"))?;
        points.push(point);
    }
    Ok(points)
}

/// How one point of a batch ended.
#[derive(Debug, Clone, PartialEq)]
pub enum PointEnd {
    /// Its transient ran to the end: the measures with values and those that failed.
    Ran(PointResult),
    /// ngspice stopped its transient on the time step; the line says where.
    Stopped { index: usize, line: String },
    /// The process never finished the point, because a transient before it in the same
    /// process had stopped: its block is missing or cut short.
    NotReached { index: usize },
}

/// Reads the log of a batch of `count` points. A point whose block holds ngspice's stop
/// line stopped; after a stop, a point with no block or a block cut short was not reached.
/// Without a stop, a missing block, a block cut short or a block too many is an error, as
/// is a log that is garbled in any way `parse_points` refuses.
pub fn parse_run(log: &str, expected: &[&str], count: usize) -> Result<Vec<PointEnd>> {
    let blocks = blocks(log, expected)?;
    if blocks.len() > count {
        bail!("the log holds {} points, expected {count}", blocks.len());
    }
    let mut ends = Vec::with_capacity(count);
    let mut stopped = false;
    for block in blocks {
        let index = block.index;
        if let Some(line) = block.stop {
            stopped = true;
            ends.push(PointEnd::Stopped { index, line: line.trim().to_string() });
            continue;
        }
        match complete(block, expected) {
            Ok(point) => ends.push(PointEnd::Ran(point)),
            Err(_) if stopped => ends.push(PointEnd::NotReached { index }),
            Err(name) => bail!("measure {name} at point {index} has neither a value nor a failure line"),
        }
    }
    if ends.len() < count {
        if !stopped {
            bail!("the log holds {} points, expected {count}, and no transient stopped", ends.len());
        }
        for index in ends.len()..count {
            ends.push(PointEnd::NotReached { index });
        }
    }
    Ok(ends)
}

/// Last value of every `name = value` line whose name is a plain identifier.
/// Lines whose value is not a finite number are skipped.
pub fn parse_named(log: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = result_line(line.trim_end_matches('\r')) else {
            continue;
        };
        if let Ok(parsed) = value.parse::<f64>() {
            if parsed.is_finite() {
                values.insert(name.to_ascii_lowercase(), parsed);
            }
        }
    }
    values
}
