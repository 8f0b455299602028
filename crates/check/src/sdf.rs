use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

use anyhow::{bail, Context, Result};
use liberty::ast::Group;
use serde::Serialize;

use crate::sta_read;
use crate::tool::{plain_path, run_tool};
use crate::timed_path::{Edge, EdgeDelays, TimedPathOptions};

/// Decimals of write_sdf. A single float steps by 2e-7 to 4e-7 ns near 4 ns, so more
/// decimals would print noise and fewer would only widen the bound.
pub const SDF_DIGITS: u32 = 6;

// SDF design: the timed path, with OE_N driven from a core cell so that the enable arc switches
const VERILOG: &str = "tests/cases/timed_path/sdf_top.v";
const TOP: &str = "sdf_top";
const PAD_INSTANCE: &str = "pad";
const PAD_FROM: &str = "OUT";
const ENABLE_FROM: &str = "OE_N";
const PAD_TO: &str = "PAD";
const ARCS: [(&str, &str); 4] =
    [("driver/A", "driver/X"), ("pad/OUT", "pad/PAD"), ("enable/A", "enable/X"), ("pad/OE_N", "pad/PAD")];
const PATH_DELAYS: u32 = 5; // two cell arcs and three wires from A to PAD

/// Key prefix of a pending row that lists an arc which OpenSTA's write and read of SDF leave
/// unannotated, as `ark:sdf:unannotated:FROM->TO`.
pub const LOST_ARC_KEY: &str = "ark:sdf:unannotated:";

const SDF_NAME: &str = "sdf_top.sdf";

// OPTIONS

#[derive(Clone, Debug)]
pub struct SdfOptions {
    pub work_dir: PathBuf,
    pub sta: PathBuf,
    pub script: PathBuf,
    pub verilog: PathBuf,
    pub top: String,
    pub cell_liberty: PathBuf,
    pub pad_liberty: PathBuf,
    pub transition_ns: f64, // 20 to 80 percent on A
    pub load_pf: f64,       // external, on PAD
    pub digits: u32,
    pub sta_timeout: Duration,
    /// Arcs (`FROM->TO`) that signoff/pending lists as lost by OpenSTA's SDF write and read.
    pub lost_arcs: Vec<String>,
}

impl SdfOptions {
    /// The timed path's design, libraries and constraints, with the SDF in `work_dir`.
    pub fn new(repo: &Path, pdk_root: &Path, work_dir: &Path) -> SdfOptions {
        let timed = TimedPathOptions::new(repo, pdk_root, work_dir);
        SdfOptions {
            work_dir: timed.work_dir,
            sta: timed.sta,
            script: repo.join("scripts/sta/sdf.tcl"),
            verilog: repo.join(VERILOG),
            top: TOP.to_string(),
            cell_liberty: timed.cell_liberty,
            pad_liberty: timed.pad_liberty,
            transition_ns: timed.transition_ns,
            load_pf: timed.load_pf,
            digits: SDF_DIGITS,
            sta_timeout: timed.sta_timeout,
            lost_arcs: Vec::new(),
        }
    }

    /// Takes the lost arcs from the rows of a pending list.
    pub fn lost_arcs_from(&mut self, rows: &[crate::pending::Row]) {
        self.lost_arcs = rows.iter().filter_map(|row| row.key.strip_prefix(LOST_ARC_KEY).map(str::to_string)).collect();
    }

    pub fn sdf_path(&self) -> PathBuf {
        self.work_dir.join(SDF_NAME)
    }

    fn validate(&self) -> Result<()> {
        for (name, value) in [("transition_ns", self.transition_ns), ("load_pf", self.load_pf)] {
            if !value.is_finite() || value <= 0.0 {
                bail!("SDF option {} = {} must be a positive number", name, value);
            }
        }
        if !(1..=9).contains(&self.digits) {
            bail!("SDF digits {} must lie between 1 and 9", self.digits);
        }
        if self.top.is_empty() || self.top.contains(char::is_whitespace) {
            bail!("SDF option top '{}' must be one word", self.top);
        }
        Ok(())
    }
}

// RESULTS

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct ArcAnnotation {
    pub from: String,
    pub to: String,
    pub from_edge: Edge,
    pub to_edge: Edge,
    pub annotated: bool,
}

impl fmt::Display for ArcAnnotation {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} {} -> {} {}", self.from, self.from_edge, self.to, self.to_edge)
    }
}

impl ArcAnnotation {
    fn arc(&self) -> String {
        format!("{}->{}", self.from, self.to)
    }
}

/// What one OpenSTA run printed: the A to PAD arrivals in ns, the arcs' annotation, the arcs
/// that a pending row lists as lost and that were not annotated, and the slew at the pad's
/// OE_N as it falls (ns), which the enable arc is looked up at.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct StaRun {
    pub arrivals: EdgeDelays,
    pub arcs: Vec<ArcAnnotation>,
    pub lost: Vec<String>,
    pub enable_slew_ns: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct PadIopath {
    pub text: String,
    pub rise_ns: f64, // max of the triple
    pub fall_ns: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct SdfFile {
    pub timescale_ns: f64,
    pub pad_iopaths: Vec<PadIopath>,
    pub enable_iopaths: Vec<PadIopath>,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct EdgeMatch {
    pub edge: Edge,
    pub liberty_ns: f64,
    pub annotated_ns: f64,
    pub difference_ns: f64, // annotated - Liberty
    pub bound_ns: f64,
}


#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct SdfReport {
    pub sdf: PathBuf,
    pub digits: u32,
    pub timescale_ns: f64,
    pub pad_iopaths: Vec<PadIopath>,
    pub annotated_arcs: Vec<String>,
    pub lost_arcs: Vec<String>,
    pub edges: Vec<EdgeMatch>,
    /// The written enable IOPATH against the view's enable tables at OpenSTA's slew and load.
    pub enable: Vec<EdgeMatch>,
}

impl fmt::Display for SdfReport {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        writeln!(f, "SDF {} ({} decimals of {} ns)", self.sdf.display(), self.digits, self.timescale_ns)?;
        for iopath in &self.pad_iopaths {
            writeln!(f, "pad {}", iopath.text)?;
        }
        writeln!(f, "annotated {}", self.annotated_arcs.join(", "))?;
        if !self.lost_arcs.is_empty() {
            writeln!(f, "not annotated, listed in signoff/pending: {}", self.lost_arcs.join(", "))?;
        }
        writeln!(f, "A to PAD arrival")?;
        writeln!(f, "edge  liberty_ns    annotated_ns  difference_ns  bound_ns")?;
        write_edges(f, &self.edges)?;
        writeln!(f, "OE_N to PAD enable in the written SDF against the view's tables")?;
        writeln!(f, "edge  liberty_ns    written_ns    difference_ns  bound_ns")?;
        write_edges(f, &self.enable)?;
        Ok(())
    }
}

fn write_edges(f: &mut fmt::Formatter<'_>, edges: &[EdgeMatch]) -> fmt::Result {
    for edge in edges {
        writeln!(
            f,
            "{:<5} {:<13.9} {:<13.9} {:<+14.3e} {:.3e}",
            edge.edge.to_string(),
            edge.liberty_ns,
            edge.annotated_ns,
            edge.difference_ns,
            edge.bound_ns
        )?;
    }
    Ok(())
}

// OPENSTA OUTPUT

fn edge_named(word: &str) -> Option<Edge> {
    Edge::BOTH.into_iter().find(|edge| edge.to_string() == word)
}

/// Judges one run of sdf.tcl: no warning or error, both arrivals once, the enable slew once,
/// and every arc of the design present on both output edges with the expected annotation
/// (none before read_sdf, all after it). After read_sdf an arc that `lost` lists may stay
/// unannotated, and must: a listed arc that is annotated fails, so that its row is removed.
pub fn judge_run(text: &str, annotated: bool, lost: &[String]) -> Result<StaRun> {
    sta_read::judge(text, &[])?;

    let mut slots: [Option<f64>; 2] = [None, None];
    let mut enable_slew_ns = None;
    let mut arcs = Vec::new();
    for line in text.lines().map(str::trim) {
        if !line.starts_with("ARK_") {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["ARK_PATH", edge, seconds] => {
                let (Some(edge), Ok(seconds)) = (edge_named(edge), seconds.parse::<f64>()) else {
                    bail!("OpenSTA printed a line that does not parse: '{}'", line);
                };
                let ns = seconds * 1e9;
                if !ns.is_finite() || ns <= 0.0 {
                    bail!("OpenSTA {} arrival {} is not a positive number", edge, seconds);
                }
                if slots[edge as usize].replace(ns).is_some() {
                    bail!("OpenSTA printed the {} arrival twice", edge);
                }
            }
            ["ARK_ENABLE_SLEW", ns] => {
                let Ok(ns) = ns.parse::<f64>() else {
                    bail!("OpenSTA printed a line that does not parse: '{}'", line);
                };
                if !ns.is_finite() || ns <= 0.0 {
                    bail!("OpenSTA's slew at the pad's OE_N {} is not a positive number", ns);
                }
                if enable_slew_ns.replace(ns).is_some() {
                    bail!("OpenSTA printed the slew at the pad's OE_N twice");
                }
            }
            ["ARK_NO_PATH", edge] => bail!("OpenSTA found no path from A to PAD on the {} edge", edge),
            ["ARK_ANNOTATED", from, to, from_edge, to_edge, flag] => {
                let known = ARCS.iter().any(|(arc_from, arc_to)| arc_from == from && arc_to == to);
                let flag = match *flag {
                    "0" => Some(false),
                    "1" => Some(true),
                    _ => None,
                };
                let (true, Some(from_edge), Some(to_edge), Some(flag)) =
                    (known, edge_named(from_edge), edge_named(to_edge), flag)
                else {
                    bail!("OpenSTA printed a line that does not parse: '{}'", line);
                };
                arcs.push(ArcAnnotation {
                    from: from.to_string(),
                    to: to.to_string(),
                    from_edge,
                    to_edge,
                    annotated: flag,
                });
            }
            _ => bail!("OpenSTA printed a line that does not parse: '{}'", line),
        }
    }

    let [Some(rise_ns), Some(fall_ns)] = slots else {
        let edge = if slots[Edge::Rise as usize].is_none() { Edge::Rise } else { Edge::Fall };
        bail!("OpenSTA printed no {} arrival", edge);
    };
    let enable_slew_ns = enable_slew_ns.context("OpenSTA printed no slew at the pad's OE_N")?;
    for (from, to) in ARCS {
        for edge in Edge::BOTH {
            if !arcs.iter().any(|arc| arc.from == from && arc.to == to && arc.to_edge == edge) {
                bail!("OpenSTA printed no annotation of {} -> {} {}", from, to, edge);
            }
        }
    }
    let mut lost_seen: Vec<String> = Vec::new();
    let mut wrong: Vec<String> = Vec::new();
    for arc in &arcs {
        let listed = annotated && lost.contains(&arc.arc());
        match (arc.annotated == annotated, listed) {
            (true, false) => {}
            (false, true) => {
                if !lost_seen.contains(&arc.arc()) {
                    lost_seen.push(arc.arc());
                }
            }
            (true, true) => bail!("{} is annotated, but signoff/pending lists it as lost ({}{}); remove the row", arc, LOST_ARC_KEY, arc.arc()),
            (false, false) => wrong.push(arc.to_string()),
        }
    }
    if !wrong.is_empty() {
        let state = if annotated { "not annotated" } else { "annotated before read_sdf" };
        bail!("arcs {}: {}", state, wrong.join(", "));
    }

    Ok(StaRun { arrivals: EdgeDelays { rise_ns, fall_ns }, arcs, lost: lost_seen, enable_slew_ns })
}

// SDF

#[derive(Debug)]
enum Node {
    Atom(String),
    List(Vec<Node>),
}

impl Node {
    fn head(&self) -> Option<&str> {
        match self {
            Node::List(items) => match items.first() {
                Some(Node::Atom(word)) => Some(word),
                _ => None,
            },
            Node::Atom(_) => None,
        }
    }

    fn items(&self) -> &[Node] {
        match self {
            Node::List(items) => items,
            Node::Atom(_) => &[],
        }
    }

    fn atoms(&self) -> Vec<&str> {
        self.items()
            .iter()
            .filter_map(|item| match item {
                Node::Atom(word) => Some(word.as_str()),
                Node::List(_) => None,
            })
            .collect()
    }

    fn text(&self) -> String {
        match self {
            Node::Atom(word) => word.clone(),
            Node::List(items) => {
                format!("({})", items.iter().map(Node::text).collect::<Vec<_>>().join(" "))
            }
        }
    }

    fn lists_named<'a>(&'a self, name: &str, found: &mut Vec<&'a Node>) {
        if self.head() == Some(name) {
            found.push(self);
        }
        for item in self.items() {
            item.lists_named(name, found);
        }
    }
}

fn parse_tree(text: &str) -> Result<Node> {
    let mut stack: Vec<Vec<Node>> = vec![Vec::new()];
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '(' => stack.push(Vec::new()),
            ')' => {
                let items = stack.pop().unwrap_or_default();
                let Some(parent) = stack.last_mut() else {
                    bail!("SDF closes a bracket it never opened");
                };
                parent.push(Node::List(items));
            }
            c if c.is_whitespace() => {}
            _ => {
                let mut word = String::from(c);
                let mut escaped = c == '\\';
                if c == '"' {
                    loop {
                        match chars.next() {
                            Some('"') if !escaped => break,
                            Some(next) => {
                                escaped = next == '\\' && !escaped;
                                word.push(next);
                            }
                            None => bail!("SDF string {} is not closed", word),
                        }
                    }
                    word.push('"');
                } else {
                    while let Some(&next) = chars.peek() {
                        if !escaped && (next.is_whitespace() || next == '(' || next == ')') {
                            break;
                        }
                        escaped = next == '\\' && !escaped;
                        word.push(next);
                        chars.next();
                    }
                }
                if let Some(parent) = stack.last_mut() {
                    parent.push(Node::Atom(word));
                }
            }
        }
    }
    if stack.len() != 1 {
        bail!("SDF leaves {} brackets open", stack.len() - 1);
    }
    let mut top = stack.pop().unwrap_or_default();
    if top.len() != 1 {
        bail!("SDF holds {} top-level items, not one DELAYFILE", top.len());
    }
    let tree = top.remove(0);
    if tree.head() != Some("DELAYFILE") {
        bail!("SDF does not begin with DELAYFILE");
    }
    Ok(tree)
}

fn timescale_ns(tree: &Node) -> Result<f64> {
    let mut found = Vec::new();
    tree.lists_named("TIMESCALE", &mut found);
    let [timescale] = found.as_slice() else {
        bail!("SDF holds {} TIMESCALE entries, not one", found.len());
    };
    let text: String = timescale.atoms()[1..].concat();
    let split = text.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(text.len());
    let (number, unit) = text.split_at(split);
    let factor = match unit {
        "us" => 1e3,
        "ns" => 1.0,
        "ps" => 1e-3,
        "fs" => 1e-6,
        _ => bail!("SDF TIMESCALE '{}' has no unit OpenSTA writes", text),
    };
    match number.parse::<f64>() {
        Ok(value) if value > 0.0 => Ok(value * factor),
        _ => bail!("SDF TIMESCALE '{}' does not parse", text),
    }
}

/// A value as written with exactly `digits` decimals.
fn sdf_number(text: &str, digits: u32) -> Result<f64> {
    let decimals = text.split_once('.').map(|(_, decimals)| decimals).unwrap_or("");
    let well_formed = decimals.len() == digits as usize && decimals.bytes().all(|b| b.is_ascii_digit());
    match text.parse::<f64>() {
        Ok(value) if well_formed && value.is_finite() => Ok(value),
        _ => bail!("SDF value '{}' is not a number with {} decimals", text, digits),
    }
}

/// The max of one (min:typ:max) value, every written part checked for its decimals.
fn sdf_value(node: &Node, digits: u32) -> Result<f64> {
    let text: String = node.atoms().concat();
    let parts: Vec<&str> = text.split(':').collect();
    if !matches!(parts.len(), 1 | 3) || node.items().len() != node.atoms().len() {
        bail!("SDF value {} is not a single value or a triple", node.text());
    }
    let mut max = None;
    for part in parts.iter().filter(|part| !part.is_empty()) {
        max = Some(sdf_number(part, digits)?);
    }
    match (max, parts.last()) {
        (Some(value), Some(last)) if !last.is_empty() => Ok(value),
        _ => bail!("SDF value {} has no max", node.text()),
    }
}

fn instance(cell: &Node) -> String {
    cell.items()
        .iter()
        .find(|item| item.head() == Some("INSTANCE"))
        .map(|item| item.atoms()[1..].join(" "))
        .unwrap_or_default()
}

/// Judges write_sdf's file: every delay written with `digits` decimals, and the pad
/// instance holding an IOPATH from OUT to PAD with a positive rise and fall value.
pub fn judge_sdf(text: &str, digits: u32) -> Result<SdfFile> {
    if text.trim().is_empty() {
        bail!("SDF is empty");
    }
    let tree = parse_tree(text)?;
    let timescale_ns = timescale_ns(&tree)?;

    let mut delays = Vec::new();
    tree.lists_named("IOPATH", &mut delays);
    tree.lists_named("INTERCONNECT", &mut delays);
    for delay in &delays {
        for value in delay.items().iter().skip(3) {
            sdf_value(value, digits).with_context(|| format!("in {}", delay.text()))?;
        }
    }

    let mut cells = Vec::new();
    tree.lists_named("CELL", &mut cells);
    let mut pad_iopaths = Vec::new();
    let mut enable_iopaths = Vec::new();
    for cell in cells.into_iter().filter(|cell| instance(cell) == PAD_INSTANCE) {
        let mut iopaths = Vec::new();
        cell.lists_named("IOPATH", &mut iopaths);
        for iopath in iopaths {
            let [_, Node::Atom(from), Node::Atom(to), values @ ..] = iopath.items() else {
                continue;
            };
            let list = match (from.as_str(), to.as_str()) {
                (PAD_FROM, PAD_TO) => &mut pad_iopaths,
                (ENABLE_FROM, PAD_TO) => &mut enable_iopaths,
                _ => continue,
            };
            let [rise, fall] = values else {
                bail!("pad {} does not hold one rise and one fall value", iopath.text());
            };
            let rise_ns = sdf_value(rise, digits)? * timescale_ns;
            let fall_ns = sdf_value(fall, digits)? * timescale_ns;
            if rise_ns <= 0.0 || fall_ns <= 0.0 {
                bail!("pad {} holds a delay that is not positive", iopath.text());
            }
            list.push(PadIopath { text: iopath.text(), rise_ns, fall_ns });
        }
    }
    for (from, list) in [(PAD_FROM, &pad_iopaths), (ENABLE_FROM, &enable_iopaths)] {
        if list.is_empty() {
            bail!("SDF holds no IOPATH {} {} for instance {}", from, PAD_TO, PAD_INSTANCE);
        }
    }
    Ok(SdfFile { timescale_ns, pad_iopaths, enable_iopaths })
}

/// The written enable IOPATH against the view's `OE_N` to `PAD` three_state_enable tables,
/// looked up at OpenSTA's slew at the pad's `OE_N` and at the external load plus `PAD`'s
/// rise or fall capacitance, as OpenSTA adds them. Each edge must lie within half a unit of
/// the SDF's last decimal and two f32 roundings of the table value.
pub fn compare_enable(view: &Group, iopaths: &[PadIopath], slew_ns: f64, load_pf: f64, digits: u32, timescale_ns: f64) -> Result<Vec<EdgeMatch>> {
    let [iopath] = iopaths else {
        bail!("the SDF holds {} enable IOPATHs, and one is compared", iopaths.len());
    };
    let cell = view
        .groups("cell")
        .next()
        .context("the view holds no cell")?;
    let pad = cell.group("pin", PAD_TO).with_context(|| format!("the view has no pin {}", PAD_TO))?;
    let capacitance = |name: &str| -> Result<f64> {
        let value = pad.simple(name).with_context(|| format!("{} has no {}", PAD_TO, name))?;
        value.text.parse::<f64>().with_context(|| format!("{} {} '{}' is not a number", PAD_TO, name, value.text))
    };
    let enables: Vec<&Group> = pad
        .groups("timing")
        .filter(|timing| {
            timing.simple("related_pin").map(|value| value.text.as_str()) == Some(ENABLE_FROM)
                && timing.simple("timing_type").map(|value| value.text.as_str()) == Some("three_state_enable")
        })
        .collect();
    let [enable] = enables.as_slice() else {
        bail!("the view holds {} {} to {} three_state_enable arcs, and one is compared", enables.len(), ENABLE_FROM, PAD_TO);
    };
    let mut edges = Vec::new();
    for (edge, kind, pin_cap, written_ns) in [
        (Edge::Rise, "cell_rise", capacitance("rise_capacitance")?, iopath.rise_ns),
        (Edge::Fall, "cell_fall", capacitance("fall_capacitance")?, iopath.fall_ns),
    ] {
        let group = enable.groups(kind).next().with_context(|| format!("the enable arc has no {}", kind))?;
        let table = liberty::table::table_from_group(group, view)?;
        let liberty_ns = crate::interp::bilinear(&table, slew_ns, load_pf + pin_cap)
            .with_context(|| format!("{} at slew {} ns and load {} pF", kind, slew_ns, load_pf + pin_cap))?;
        let rounding = 0.5 * 10f64.powi(-(digits as i32)) * timescale_ns;
        let bound_ns = rounding + 2.0 * f64::from(f32::EPSILON) * liberty_ns.abs();
        edges.push(EdgeMatch { edge, liberty_ns, annotated_ns: written_ns, difference_ns: written_ns - liberty_ns, bound_ns });
    }
    let misses: Vec<String> = edges
        .iter()
        .filter(|edge| edge.difference_ns.is_nan() || edge.difference_ns.abs() > edge.bound_ns)
        .map(|edge| format!("{} written {:.9} ns against the table's {:.9} ns (bound {:.3e} ns)", edge.edge, edge.annotated_ns, edge.liberty_ns, edge.bound_ns))
        .collect();
    if !misses.is_empty() {
        bail!("the SDF's enable IOPATH differs from the view's tables: {}", misses.join("; "));
    }
    Ok(edges)
}

// COMPARISON

/// The widest honest gap between the annotated and the Liberty arrival. Each delay on the
/// path is rounded to half a unit of the SDF's last decimal. OpenSTA holds delays as single
/// floats, so reading a value back costs up to two roundings and each run's sum one per
/// delay, none of them more than half an f32 epsilon of the arrival.
pub fn bound_ns(digits: u32, timescale_ns: f64, arrival_ns: f64) -> f64 {
    let rounding = 0.5 * 10f64.powi(-(digits as i32)) * timescale_ns;
    let float = 2.0 * f64::from(f32::EPSILON) * arrival_ns.abs();
    f64::from(PATH_DELAYS) * (rounding + float)
}

/// Each edge's annotated arrival must lie within `bound_ns` of its Liberty arrival.
pub fn compare(liberty: &EdgeDelays, annotated: &EdgeDelays, digits: u32, timescale_ns: f64) -> Result<Vec<EdgeMatch>> {
    let edges: Vec<EdgeMatch> = Edge::BOTH
        .into_iter()
        .map(|edge| {
            let liberty_ns = liberty.get(edge);
            let annotated_ns = annotated.get(edge);
            EdgeMatch {
                edge,
                liberty_ns,
                annotated_ns,
                difference_ns: annotated_ns - liberty_ns,
                bound_ns: bound_ns(digits, timescale_ns, liberty_ns.max(annotated_ns)),
            }
        })
        .collect();
    let misses: Vec<String> = edges
        .iter()
        .filter(|edge| edge.difference_ns.is_nan() || edge.difference_ns.abs() > edge.bound_ns)
        .map(|edge| {
            format!(
                "{} annotated {:.9} ns against Liberty {:.9} ns ({:+.3e} ns, bound {:.3e} ns)",
                edge.edge, edge.annotated_ns, edge.liberty_ns, edge.difference_ns, edge.bound_ns
            )
        })
        .collect();
    if !misses.is_empty() {
        bail!("SDF read-back moves the A to PAD arrival: {}", misses.join("; "));
    }
    Ok(edges)
}

// TOOL

/// Runs sdf.tcl in one mode with its output in `sdf_<mode>.stdout` and `.stderr`.
fn run_script(opts: &SdfOptions, mode: &str) -> Result<String> {
    let work = plain_path(&opts.work_dir, "work folder")?;
    let libraries = [plain_path(&opts.cell_liberty, "cell Liberty")?, plain_path(&opts.pad_liberty, "pad Liberty")?];
    let arcs: Vec<String> = ARCS.iter().map(|(from, to)| format!("{from} {to}")).collect();
    let mut command = Command::new(&opts.sta);
    command
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(plain_path(&opts.script, "STA script")?)
        .env("ARK_SDF_MODE", mode)
        .env("ARK_LIBERTY", libraries.join(" "))
        .env("ARK_VERILOG", plain_path(&opts.verilog, "Verilog netlist")?)
        .env("ARK_TOP", &opts.top)
        .env("ARK_TRANSITION", opts.transition_ns.to_string())
        .env("ARK_LOAD", opts.load_pf.to_string())
        .env("ARK_SDF", Path::new(&work).join(SDF_NAME))
        .env("ARK_SDF_DIGITS", opts.digits.to_string())
        .env("ARK_ARCS", arcs.join(" "));

    let run = run_tool(command, Path::new(&work), &format!("sdf_{mode}"), opts.sta_timeout)
        .with_context(|| format!("OpenSTA {} run", mode))?;
    if !run.status.success() {
        bail!("OpenSTA {} run exited with {}:\n{}", mode, run.status, run.tail());
    }
    let text = format!("{}\n{}", run.stdout, run.stderr);
    Ok(text)
}

fn prepare(opts: &SdfOptions) -> Result<()> {
    opts.validate()?;
    fs::create_dir_all(&opts.work_dir).with_context(|| format!("creating work folder {}", opts.work_dir.display()))?;
    Ok(())
}

/// The write run: Liberty arrivals, no arc annotated, and the SDF judged.
pub fn write_step(opts: &SdfOptions) -> Result<(StaRun, SdfFile)> {
    prepare(opts)?;
    let sdf = opts.sdf_path();
    if sdf.exists() {
        fs::remove_file(&sdf).with_context(|| format!("removing the old {}", sdf.display()))?;
    }
    let run = judge_run(&run_script(opts, "write")?, false, &[]).context("OpenSTA write run")?;
    let text = fs::read_to_string(&sdf).with_context(|| format!("OpenSTA wrote no {}", sdf.display()))?;
    let file = judge_sdf(&text, opts.digits).with_context(|| format!("judging {}", sdf.display()))?;
    Ok((run, file))
}

/// The read-back run on the SDF in the work folder: annotated arrivals, every arc annotated.
pub fn read_step(opts: &SdfOptions) -> Result<StaRun> {
    prepare(opts)?;
    let sdf = opts.sdf_path();
    if !sdf.is_file() {
        bail!("no SDF to read back at {}", sdf.display());
    }
    judge_run(&run_script(opts, "read")?, true, &opts.lost_arcs).context("OpenSTA read-back run")
}

/// Writes the SDF in one OpenSTA, reads it back in a fresh one, and compares the arrivals.
/// Any failure, including an arrival past its bound, is an Err.
pub fn write_and_read_back(opts: &SdfOptions) -> Result<SdfReport> {
    let (written, file) = write_step(opts)?;
    let view = liberty::parse_file(&opts.pad_liberty)?;
    let enable = compare_enable(&view, &file.enable_iopaths, written.enable_slew_ns, opts.load_pf, opts.digits, file.timescale_ns)?;
    let read = read_step(opts)?;
    let edges = compare(&written.arrivals, &read.arrivals, opts.digits, file.timescale_ns)?;
    Ok(SdfReport {
        sdf: opts.sdf_path(),
        digits: opts.digits,
        timescale_ns: file.timescale_ns,
        pad_iopaths: file.pad_iopaths,
        annotated_arcs: read.arcs.iter().filter(|arc| arc.annotated).map(ArcAnnotation::to_string).collect(),
        lost_arcs: read.lost,
        edges,
        enable,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const WRITE_RUN: &str = "\
ARK_ENABLE_SLEW 0.054510
ARK_ANNOTATED driver/A driver/X rise rise 0
ARK_ANNOTATED driver/A driver/X fall fall 0
ARK_ANNOTATED pad/OUT pad/PAD rise rise 0
ARK_ANNOTATED pad/OUT pad/PAD fall fall 0
ARK_ANNOTATED enable/A enable/X rise rise 0
ARK_ANNOTATED enable/A enable/X fall fall 0
ARK_ANNOTATED pad/OE_N pad/PAD fall rise 0
ARK_ANNOTATED pad/OE_N pad/PAD fall fall 0
                                       3.342531   data arrival time
ARK_PATH rise 3.3425313628043796e-9
ARK_PATH fall 3.6057561381142023e-9
";

    const READ_RUN: &str = "\
 delay              pad/OUT -> pad/PAD OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0
ARK_ENABLE_SLEW 0.054510
ARK_ANNOTATED driver/A driver/X rise rise 1
ARK_ANNOTATED driver/A driver/X fall fall 1
ARK_ANNOTATED pad/OUT pad/PAD rise rise 1
ARK_ANNOTATED pad/OUT pad/PAD fall fall 1
ARK_ANNOTATED enable/A enable/X rise rise 1
ARK_ANNOTATED enable/A enable/X fall fall 1
ARK_ANNOTATED pad/OE_N pad/PAD fall rise 1
ARK_ANNOTATED pad/OE_N pad/PAD fall fall 1
ARK_PATH rise 3.342530696670565e-9
ARK_PATH fall 3.605756804248017e-9
";

    const SDF: &str = r#"(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "path_top")
 (PROGRAM "STA")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "path_top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT A driver/A (0.000000::0.000000))
    (INTERCONNECT driver/X pad/OUT (0.000000::0.000000))
    (INTERCONNECT pad/PAD PAD (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_4")
  (INSTANCE driver)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.130990::0.130990) (0.164449::0.164449))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_io__top_gpiov2")
  (INSTANCE pad)
  (DELAY
   (ABSOLUTE
    (COND OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0
     (IOPATH OUT PAD (3.211541::3.211541) (3.441308::3.441308)))
    (COND DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0
     (IOPATH OE_N PAD (4.836538::4.836538) (5.399180::5.399180)))
   )
  )
 )
)
"#;

    fn delays(rise_ns: f64, fall_ns: f64) -> EdgeDelays {
        EdgeDelays { rise_ns, fall_ns }
    }

    fn fails_with(result: Result<impl fmt::Debug>, words: &str) {
        let error = format!("{:#}", result.unwrap_err());
        assert!(error.contains(words), "'{error}' lacks '{words}'");
    }

    // OPENSTA OUTPUT

    #[test]
    fn normal_runs_parse() {
        let written = judge_run(WRITE_RUN, false, &[]).unwrap();
        assert!((written.arrivals.rise_ns - 3.3425313628).abs() < 1e-9);
        assert!((written.arrivals.fall_ns - 3.6057561381).abs() < 1e-9);
        assert_eq!(written.arcs.len(), 8);
        assert_eq!(written.enable_slew_ns, 0.054510);
        let read = judge_run(READ_RUN, true, &[]).unwrap();
        assert!(read.arcs.iter().all(|arc| arc.annotated));
    }

    #[test]
    fn warning_and_error_lines_fail() {
        let text = format!("Warning 1171: pad.lib line 33, default_fanout_load is 0.0.\n{READ_RUN}");
        fails_with(judge_run(&text, true, &[]), "default_fanout_load");
        let text = format!("{READ_RUN}WARNING: path_top.sdf line 40, instance pad not found.\n");
        fails_with(judge_run(&text, true, &[]), "instance pad not found");
        let text = format!("{READ_RUN}Error: path_top.sdf line 3, syntax error\n");
        fails_with(judge_run(&text, true, &[]), "syntax error");
        let text = format!("{READ_RUN}ARK_ERROR read_sdf failed\n");
        fails_with(judge_run(&text, true, &[]), "read_sdf failed");
    }

    #[test]
    fn missing_markers_fail() {
        fails_with(judge_run(&READ_RUN.replace("ARK_PATH fall 3.605756804248017e-9\n", ""), true, &[]), "no fall arrival");
        fails_with(judge_run(&READ_RUN.replace("ARK_PATH rise 3.342530696670565e-9\n", ""), true, &[]), "no rise arrival");
        let text = READ_RUN.replace("ARK_ANNOTATED pad/OUT pad/PAD fall fall 1\n", "");
        fails_with(judge_run(&text, true, &[]), "pad/OUT -> pad/PAD fall");
        let text = READ_RUN.replace("ARK_ANNOTATED driver/A driver/X rise rise 1\n", "");
        fails_with(judge_run(&text, true, &[]), "driver/A -> driver/X rise");
        let text = READ_RUN.replace("ARK_ANNOTATED pad/OE_N pad/PAD fall rise 1\n", "");
        fails_with(judge_run(&text, true, &[]), "pad/OE_N -> pad/PAD rise");
        let text = READ_RUN.replace("ARK_ENABLE_SLEW 0.054510\n", "");
        fails_with(judge_run(&text, true, &[]), "no slew at the pad's OE_N");
        let text = format!("{READ_RUN}ARK_ENABLE_SLEW 0.054510\n");
        fails_with(judge_run(&text, true, &[]), "twice");
        for slew in ["0.05x", "-0.05", "0"] {
            let text = READ_RUN.replace("ARK_ENABLE_SLEW 0.054510", &format!("ARK_ENABLE_SLEW {slew}"));
            assert!(judge_run(&text, true, &[]).is_err(), "{slew}");
        }
        fails_with(judge_run("", true, &[]), "no rise arrival");
        fails_with(judge_run("ARK_NO_PATH rise\n", false, &[]), "no path");
    }

    #[test]
    fn garbled_numbers_fail() {
        for line in [
            "ARK_PATH rise 3.34x-9",
            "ARK_PATH rise",
            "ARK_PATH rise 3.34e-9 s",
            "ARK_PATH up 3.34e-9",
            "ARK_PATHS rise 3.34e-9",
        ] {
            let text = READ_RUN.replace("ARK_PATH rise 3.342530696670565e-9", line);
            fails_with(judge_run(&text, true, &[]), "does not parse");
        }
        for value in ["0.0", "-3.3e-9", "NaN", "inf"] {
            let text = READ_RUN.replace("3.605756804248017e-9", value);
            fails_with(judge_run(&text, true, &[]), "not a positive number");
        }
        let text = READ_RUN.replace("pad/OUT pad/PAD fall fall 1", "pad/OUT pad/PAD fall fall yes");
        fails_with(judge_run(&text, true, &[]), "does not parse");
        let text = format!("{READ_RUN}ARK_PATH rise 3.3e-9\n");
        fails_with(judge_run(&text, true, &[]), "twice");
    }

    #[test]
    fn nothing_annotated_fails_and_early_annotation_fails() {
        fails_with(judge_run(&READ_RUN.replace(" 1\n", " 0\n"), true, &[]), "not annotated");
        let text = READ_RUN.replace("pad/OUT pad/PAD rise rise 1", "pad/OUT pad/PAD rise rise 0");
        fails_with(judge_run(&text, true, &[]), "pad/OUT rise -> pad/PAD rise");
        let text = WRITE_RUN.replace("driver/A driver/X fall fall 0", "driver/A driver/X fall fall 1");
        fails_with(judge_run(&text, false, &[]), "annotated before read_sdf");
    }

    // SDF

    #[test]
    fn normal_sdf_parses() {
        let file = judge_sdf(SDF, SDF_DIGITS).unwrap();
        assert_eq!(file.timescale_ns, 1.0);
        let [iopath] = file.pad_iopaths.as_slice() else { panic!("{:?}", file.pad_iopaths) };
        assert_eq!(iopath.text, "(IOPATH OUT PAD (3.211541::3.211541) (3.441308::3.441308))");
        assert_eq!((iopath.rise_ns, iopath.fall_ns), (3.211541, 3.441308));
    }

    #[test]
    fn sdf_without_pad_iopath_fails() {
        let text = SDF.replace("(IOPATH OUT PAD", "(IOPATH OE_N PAD");
        fails_with(judge_sdf(&text, SDF_DIGITS), "no IOPATH OUT PAD for instance pad");
        let text = SDF.replace("(INSTANCE pad)", "(INSTANCE pad2)");
        fails_with(judge_sdf(&text, SDF_DIGITS), "no IOPATH OUT PAD for instance pad");
        fails_with(judge_sdf("", SDF_DIGITS), "empty");
        fails_with(judge_sdf("\n \n", SDF_DIGITS), "empty");
    }

    #[test]
    fn garbled_sdf_fails() {
        fails_with(judge_sdf(&SDF[..SDF.len() - 3], SDF_DIGITS), "open");
        fails_with(judge_sdf(&format!("{SDF})"), SDF_DIGITS), "never opened");
        fails_with(judge_sdf(&SDF.replace(" (TIMESCALE 1ns)\n", ""), SDF_DIGITS), "TIMESCALE");
        fails_with(judge_sdf(&SDF.replace("1ns", "1xs"), SDF_DIGITS), "TIMESCALE");
        fails_with(judge_sdf(&SDF.replace("(3.441308::3.441308)", "()"), SDF_DIGITS), "no max");
        fails_with(judge_sdf(&SDF.replace(" (3.441308::3.441308)", ""), SDF_DIGITS), "one rise and one fall");
        fails_with(judge_sdf(&SDF.replace("3.441308::3.441308", "3.44x308::3.441308"), SDF_DIGITS), "3.44x308");
        fails_with(judge_sdf(&SDF.replace("3.211541::3.211541", "-3.211541::-3.211541"), SDF_DIGITS), "not positive");
        fails_with(judge_sdf(&format!("{SDF}\"path_top"), SDF_DIGITS), "not closed");
    }

    #[test]
    fn sdf_digits_must_match() {
        fails_with(judge_sdf(SDF, 4), "with 4 decimals");
        fails_with(judge_sdf(&SDF.replace("0.130990::", "0.13099::"), SDF_DIGITS), "0.13099");
        let text = SDF.replace("1ns", "100ps").replace("3.211541::3.211541", "32.115410::32.115410");
        let file = judge_sdf(&text, SDF_DIGITS).unwrap();
        assert!((file.pad_iopaths[0].rise_ns - 3.211541).abs() < 1e-12);
    }

    // COMPARISON

    #[test]
    fn read_back_within_bound_passes() {
        let written = judge_run(WRITE_RUN, false, &[]).unwrap();
        let read = judge_run(READ_RUN, true, &[]).unwrap();
        let edges = compare(&written.arrivals, &read.arrivals, SDF_DIGITS, 1.0).unwrap();
        assert!(edges.iter().all(|edge| edge.difference_ns.abs() < 1e-6), "{edges:?}");
    }

    #[test]
    fn swapped_rise_and_fall_fail() {
        let low = 3.342531;
        let high = 3.605756;
        fails_with(compare(&delays(low, high), &delays(high, low), SDF_DIGITS, 1.0), "rise annotated");
        fails_with(compare(&delays(high, low), &delays(low, high), SDF_DIGITS, 1.0), "fall annotated");
    }

    #[test]
    fn arrival_just_past_bound_fails_and_just_inside_passes() {
        let liberty = delays(3.342531, 3.605756);
        let rise = bound_ns(SDF_DIGITS, 1.0, liberty.rise_ns);
        let fall = bound_ns(SDF_DIGITS, 1.0, liberty.fall_ns);
        assert!(rise > 2.5e-6 && rise < 1e-5, "{rise}");

        let inside = delays(liberty.rise_ns + 0.99 * rise, liberty.fall_ns - 0.99 * fall);
        assert!(compare(&liberty, &inside, SDF_DIGITS, 1.0).is_ok());

        let past = delays(liberty.rise_ns + 1.01 * rise, liberty.fall_ns - 0.99 * fall);
        fails_with(compare(&liberty, &past, SDF_DIGITS, 1.0), "rise annotated");
        let past = delays(liberty.rise_ns - 0.99 * rise, liberty.fall_ns - 1.01 * fall);
        fails_with(compare(&liberty, &past, SDF_DIGITS, 1.0), "fall annotated");
        let past = delays(liberty.rise_ns, f64::NAN);
        fails_with(compare(&liberty, &past, SDF_DIGITS, 1.0), "fall annotated");
    }

    #[test]
    fn bound_follows_digits_and_timescale() {
        let coarse = bound_ns(4, 1.0, 3.6);
        let fine = bound_ns(6, 1.0, 3.6);
        assert!((coarse - fine - 5.0 * 0.5 * (1e-4 - 1e-6)).abs() < 1e-12);
        assert!((bound_ns(6, 0.001, 0.0) - 5.0 * 0.5e-9).abs() < 1e-18);
    }

    #[test]
    fn bad_options_fail() {
        let base = SdfOptions::new(Path::new("/repo"), Path::new("/pdk"), Path::new("/work"));
        assert!(base.validate().is_ok());
        assert_eq!(base.sdf_path(), Path::new("/work/sdf_top.sdf"));
        let cases: [fn(&mut SdfOptions); 4] = [
            |opts| opts.load_pf = 0.0,
            |opts| opts.transition_ns = f64::NAN,
            |opts| opts.digits = 0,
            |opts| opts.top = "path top".to_string(),
        ];
        for (index, change) in cases.iter().enumerate() {
            let mut opts = base.clone();
            change(&mut opts);
            assert!(opts.validate().is_err(), "case {index}");
        }
    }

    // LOST ARCS AND THE ENABLE AGAINST THE TABLES

    fn lost() -> Vec<String> {
        vec!["pad/OE_N->pad/PAD".to_string()]
    }

    #[test]
    fn a_listed_arc_may_stay_unannotated_and_must() {
        let lost_run = READ_RUN.replace("pad/OE_N pad/PAD fall rise 1", "pad/OE_N pad/PAD fall rise 0").replace("pad/OE_N pad/PAD fall fall 1", "pad/OE_N pad/PAD fall fall 0");
        let read = judge_run(&lost_run, true, &lost()).unwrap();
        assert_eq!(read.lost, lost());
        // unlisted, the same run fails
        fails_with(judge_run(&lost_run, true, &[]), "not annotated: pad/OE_N fall -> pad/PAD rise");
        // listed but annotated, the row must go
        fails_with(judge_run(READ_RUN, true, &lost()), "remove the row");
        // a listing never excuses an arc annotated before read_sdf
        let early = WRITE_RUN.replace("pad/OE_N pad/PAD fall fall 0", "pad/OE_N pad/PAD fall fall 1");
        fails_with(judge_run(&early, false, &lost()), "annotated before read_sdf");
        // another arc lost as well still fails
        let two = lost_run.replace("pad/OUT pad/PAD rise rise 1", "pad/OUT pad/PAD rise rise 0");
        fails_with(judge_run(&two, true, &lost()), "pad/OUT rise -> pad/PAD rise");
    }

    #[test]
    fn sdf_without_enable_iopath_fails() {
        let start = SDF.find("    (COND DM[2]").unwrap();
        let end = start + SDF[start..].find("))\n").unwrap() + 3;
        let text = format!("{}{}", &SDF[..start], &SDF[end..]);
        fails_with(judge_sdf(&text, 6), "no IOPATH OE_N PAD");
        let file = judge_sdf(SDF, 6).unwrap();
        assert_eq!(file.enable_iopaths.len(), 1);
        assert_eq!(file.enable_iopaths[0].rise_ns, 4.836538);
    }

    /// An enable table whose corners all differ; the point lies off the grid on both axes.
    const VIEW: &str = r#"library (v) {
  lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
  cell (c) {
    pin (PAD) {
      direction : inout;
      rise_capacitance : 2.0;
      fall_capacitance : 1.5;
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        cell_rise (t) { index_1 ("0.01, 1.5"); index_2 ("8.0, 16.0"); values ("4.0, 5.0", "4.6, 5.8"); }
        cell_fall (t) { index_1 ("0.01, 1.5"); index_2 ("8.0, 16.0"); values ("5.0, 6.2", "5.4, 6.6"); }
      }
    }
  }
}
"#;

    fn enable_at(rise_ns: f64, fall_ns: f64) -> Vec<PadIopath> {
        vec![PadIopath { text: String::new(), rise_ns, fall_ns }]
    }

    #[test]
    fn enable_matches_the_hand_calculation() {
        let view = liberty::parse_str(VIEW, "v").unwrap();
        // slew 0.755 ns is half way in index_1; 10 pF outside plus 2.0 pF rise capacitance is
        // half way in index_2, so rise = (4.0 + 5.0 + 4.6 + 5.8) / 4 = 4.85; the fall load
        // 11.5 pF is 7/16 of the way, so fall = 0.5 (5.0 + 0.4375 x 1.2) + 0.5 (5.4 + 0.4375 x 1.2) = 5.725
        let edges = compare_enable(&view, &enable_at(4.85, 5.725), 0.755, 10.0, 6, 1.0).unwrap();
        assert!((edges[0].liberty_ns - 4.85).abs() < 1e-12);
        assert!((edges[1].liberty_ns - 5.725).abs() < 1e-12);
    }

    #[test]
    fn enable_just_past_its_bound_or_swapped_fails() {
        let view = liberty::parse_str(VIEW, "v").unwrap();
        let bound = 0.5e-6 + 2.0 * f64::from(f32::EPSILON) * 4.85;
        assert!(compare_enable(&view, &enable_at(4.85 + 0.9 * bound, 5.725), 0.755, 10.0, 6, 1.0).is_ok());
        assert!(compare_enable(&view, &enable_at(4.85 + 1.1 * bound, 5.725), 0.755, 10.0, 6, 1.0).is_err());
        assert!(compare_enable(&view, &enable_at(4.85 - 1.1 * bound, 5.725), 0.755, 10.0, 6, 1.0).is_err());
        // rise and fall swapped, in both orders of the two values
        assert!(compare_enable(&view, &enable_at(5.725, 4.85), 0.755, 10.0, 6, 1.0).is_err());
        assert!(compare_enable(&view, &enable_at(2.0 * 4.85, 5.725), 0.755, 10.0, 6, 1.0).is_err());
    }

    #[test]
    fn enable_without_its_tables_fails() {
        let view = liberty::parse_str(VIEW, "v").unwrap();
        assert!(compare_enable(&view, &[], 0.755, 10.0, 6, 1.0).is_err());
        let two = [enable_at(4.85, 5.725), enable_at(4.85, 5.725)].concat();
        assert!(compare_enable(&view, &two, 0.755, 10.0, 6, 1.0).is_err());
        let no_fall = liberty::parse_str(&VIEW.replace("cell_fall (t)", "fall_transition (t)"), "v").unwrap();
        assert!(compare_enable(&no_fall, &enable_at(4.85, 5.725), 0.755, 10.0, 6, 1.0).is_err());
        let no_cap = liberty::parse_str(&VIEW.replace("fall_capacitance : 1.5;", ""), "v").unwrap();
        assert!(compare_enable(&no_cap, &enable_at(4.85, 5.725), 0.755, 10.0, 6, 1.0).is_err());
        // a load past the index is refused, never extrapolated
        assert!(compare_enable(&view, &enable_at(4.85, 5.725), 0.755, 20.0, 6, 1.0).is_err());
    }
}

#[cfg(test)]
mod live {
    use super::*;

    fn options(name: &str) -> (SdfOptions, PathBuf) {
        let Ok(root) = std::env::var("PDK_ROOT") else { panic!("PDK_ROOT is not set") };
        let repo = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let work = Path::new("/tmp").join(format!("ark_sdf_{}_{}", name, std::process::id()));
        if work.exists() {
            fs::remove_dir_all(&work).unwrap();
        }
        let mut opts = SdfOptions::new(&repo, Path::new(&root), &work);
        opts.pad_liberty = repo.join("doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib");
        let pending = fs::read_to_string(repo.join("signoff/pending")).unwrap();
        opts.lost_arcs_from(&crate::pending::parse(&pending).unwrap());
        (opts, work)
    }

    #[test]
    fn sample_view_sdf_reads_back() {
        let (opts, work) = options("sample");
        let report = write_and_read_back(&opts).unwrap();
        println!("{report}");
        assert_eq!(report.annotated_arcs.len(), 6);
        assert_eq!(report.lost_arcs, vec!["pad/OE_N->pad/PAD".to_string()]);
        assert_eq!(report.enable.len(), 2);
        assert!(report.edges.iter().all(|edge| edge.difference_ns.abs() <= edge.bound_ns));
        fs::remove_dir_all(&work).unwrap();
    }

    /// read_sdf leaves an instance with no CELL entry unannotated without a warning, and the
    /// arrival moves less than the bound, so only the annotation markers catch it.
    #[test]
    fn sdf_without_pad_cell_fails_on_read_back() {
        let (opts, work) = options("no_pad");
        write_step(&opts).unwrap();
        let text = fs::read_to_string(opts.sdf_path()).unwrap();
        let start = text.find(" (CELL\n  (CELLTYPE \"sky130_fd_io__top_gpiov2\")").unwrap();
        let end = start + text[start..].find("\n )\n").unwrap() + 4;
        fs::write(opts.sdf_path(), format!("{}{}", &text[..start], &text[end..])).unwrap();
        let error = format!("{:#}", read_step(&opts).unwrap_err());
        assert!(error.contains("not annotated: pad/OUT rise -> pad/PAD rise"), "{error}");
        assert!(!error.contains("pad/OE_N"), "{error}");
        fs::remove_dir_all(&work).unwrap();
    }

    #[test]
    fn missing_tool_and_missing_sdf_fail() {
        let (mut opts, work) = options("no_tool");
        opts.sta = PathBuf::from("/usr/local/bin/sta_nokit");
        let error = format!("{:#}", write_and_read_back(&opts).unwrap_err());
        assert!(error.contains("starting /usr/local/bin/sta_nokit"), "{error}");
        fs::remove_dir_all(&work).unwrap();

        let (opts, work) = options("no_sdf");
        let error = format!("{:#}", read_step(&opts).unwrap_err());
        assert!(error.contains("no SDF to read back"), "{error}");
        fs::remove_dir_all(&work).unwrap();
    }
}
