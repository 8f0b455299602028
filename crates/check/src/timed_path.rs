use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::str::FromStr;
use std::time::Duration;

use anyhow::{bail, Context, Result};

use crate::median::normalise_when;
use crate::tool::run_tool;
use liberty::Group;
use serde::Serialize;
use thiserror::Error;

pub const TOLERANCE: f64 = 0.10;

// Liberty thresholds of both libraries, as fractions of the supply
const DELAY_THRESHOLD: f64 = 0.5;
const SLEW_LOWER: f64 = 0.2;
const SLEW_UPPER: f64 = 0.8;

// Stimulus timing in ns. PAD and IN must settle within the high time before the falling edge.
const EDGE_NS: f64 = 10.0;
const HIGH_NS: f64 = 45.0;
const STOP_NS: f64 = 100.0;
const STEP_NS: f64 = 0.1;

// PAD to IN arc of the view
const PAD_CELL: &str = "sky130_fd_io__top_gpiov2";
const IN_WHEN: &str = "!IB_MODE_SEL & !VTRIP_SEL";
const IN_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

// OPTIONS

#[derive(Clone, Debug)]
pub struct TimedPathOptions {
    pub work_dir: PathBuf,
    pub sta: PathBuf,
    pub ngspice: PathBuf,
    pub script: PathBuf,
    pub verilog: PathBuf,
    pub top: String,
    pub cell_liberty: PathBuf,
    pub pad_liberty: PathBuf,
    pub template: PathBuf,
    pub models: PathBuf,
    pub corner: String,
    pub cell_netlist: PathBuf,
    pub pad_netlist: PathBuf,
    pub temp: f64,
    pub vccd: f64,
    pub vcchib: f64,
    pub vddio: f64,
    pub transition_ns: f64, // 20 to 80 percent on A
    pub load_pf: f64,       // external, on PAD
    pub in_load_pf: f64,    // external, on IN
    pub endpoints: Vec<Endpoint>,
    pub tolerance: f64,
    pub sta_timeout: Duration,
    pub spice_timeout: Duration,
}

impl TimedPathOptions {
    /// The stage 1 path on our own view and flat netlist under `repo/build`.
    pub fn new(repo: &Path, pdk_root: &Path, work_dir: &Path) -> TimedPathOptions {
        let kit = pdk_root.join("sky130A");
        TimedPathOptions {
            work_dir: work_dir.to_path_buf(),
            sta: PathBuf::from("/usr/local/bin/sta"),
            ngspice: PathBuf::from("/usr/local/bin/ngspice"),
            script: repo.join("scripts/sta/timed_path.tcl"),
            verilog: repo.join("tests/cases/timed_path/path_top.v"),
            top: "path_top".to_string(),
            cell_liberty: kit.join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
            pad_liberty: repo.join("build/views/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib"),
            template: repo.join("templates/timed_path.sp"),
            models: kit.join("libs.tech/combined/sky130.lib.spice"),
            corner: "tt".to_string(),
            cell_netlist: kit.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            pad_netlist: repo.join("build/netlist/tt.sp"),
            temp: 25.0,
            vccd: 1.8,
            vcchib: 1.8,
            vddio: 3.3,
            transition_ns: 0.1,
            load_pf: 10.0,
            in_load_pf: 0.05,
            endpoints: Endpoint::BOTH.to_vec(),
            tolerance: TOLERANCE,
            sta_timeout: Duration::from_secs(120),
            spice_timeout: Duration::from_secs(1800),
        }
    }

    fn validate(&self) -> Result<()> {
        let positive = [
            ("vccd", self.vccd),
            ("vcchib", self.vcchib),
            ("vddio", self.vddio),
            ("transition_ns", self.transition_ns),
            ("load_pf", self.load_pf),
            ("in_load_pf", self.in_load_pf),
            ("tolerance", self.tolerance),
        ];
        for (name, value) in positive {
            if !value.is_finite() || value <= 0.0 {
                bail!("timed path option {} = {} must be a positive number", name, value);
            }
        }
        if !self.temp.is_finite() {
            bail!("timed path option temp = {} is not a number", self.temp);
        }
        if self.tolerance >= 1.0 {
            bail!("timed path tolerance {} must be below 1", self.tolerance);
        }
        for (name, text) in [("top", &self.top), ("corner", &self.corner)] {
            if text.is_empty() || text.contains(char::is_whitespace) {
                bail!("timed path option {} '{}' must be one word", name, text);
            }
        }
        check_endpoints(&self.endpoints)
    }

    pub fn wants(&self, endpoint: Endpoint) -> bool {
        self.endpoints.contains(&endpoint)
    }
}

fn check_endpoints(endpoints: &[Endpoint]) -> Result<()> {
    if endpoints.is_empty() {
        bail!("timed path names no endpoint (PAD, IN or both)");
    }
    for endpoint in Endpoint::BOTH {
        if endpoints.iter().filter(|named| **named == endpoint).count() > 1 {
            bail!("timed path names the endpoint {} twice", endpoint);
        }
    }
    Ok(())
}

/// The named endpoints in PAD, IN order.
fn ordered(endpoints: &[Endpoint]) -> Vec<Endpoint> {
    Endpoint::BOTH.into_iter().filter(|endpoint| endpoints.contains(endpoint)).collect()
}

// RESULTS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.word())
    }
}

/// The port where a path from A ends.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "UPPERCASE")]
pub enum Endpoint {
    Pad,
    In,
}

impl Endpoint {
    pub const BOTH: [Endpoint; 2] = [Endpoint::Pad, Endpoint::In];

    fn port(self) -> &'static str {
        match self {
            Endpoint::Pad => "PAD",
            Endpoint::In => "IN",
        }
    }

    fn node(self) -> &'static str {
        match self {
            Endpoint::Pad => "pad",
            Endpoint::In => "in",
        }
    }
}

impl fmt::Display for Endpoint {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.port())
    }
}

impl FromStr for Endpoint {
    type Err = TimedPathError;

    fn from_str(text: &str) -> std::result::Result<Endpoint, TimedPathError> {
        endpoint_named(text.trim()).ok_or_else(|| TimedPathError::UnknownEndpoint(text.to_string()))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
pub enum Tool {
    Sta,
    Ngspice,
}

impl fmt::Display for Tool {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Tool::Sta => "OpenSTA",
            Tool::Ngspice => "ngspice",
        })
    }
}

#[derive(Clone, Debug, PartialEq, Error)]
pub enum TimedPathError {
    #[error("OpenSTA found no timed path from A to PAD on the {0} edge")]
    NoPath(Edge),
    #[error("OpenSTA found no timed path from A through PAD to IN on the {0} edge")]
    NoPathToIn(Edge),
    #[error("{tool} printed no {edge} delay to {endpoint}")]
    Missing { tool: Tool, endpoint: Endpoint, edge: Edge },
    #[error("{tool} printed the {edge} delay to {endpoint} twice")]
    Repeated { tool: Tool, endpoint: Endpoint, edge: Edge },
    #[error("{tool} printed a line that does not parse: '{line}'")]
    Unparsed { tool: Tool, line: String },
    #[error("{tool} {edge} delay {value} to {endpoint} is not a positive number")]
    NotPositive { tool: Tool, endpoint: Endpoint, edge: Edge, value: f64 },
    #[error("{tool} printed a delay to {endpoint}, which was not asked for")]
    Unrequested { tool: Tool, endpoint: Endpoint },
    #[error("'{0}' is not an endpoint of the timed path (PAD or IN)")]
    UnknownEndpoint(String),
    #[error("OpenSTA script failed: {0}")]
    Script(String),
}

/// Delays of both edges in ns.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct EdgeDelays {
    pub rise_ns: f64,
    pub fall_ns: f64,
}

impl EdgeDelays {
    pub fn get(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.rise_ns,
            Edge::Fall => self.fall_ns,
        }
    }
}

/// Delays from A to each endpoint, None where the endpoint was not asked for.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct PathDelays {
    pub to_pad: Option<EdgeDelays>,
    pub to_in: Option<EdgeDelays>,
}

impl PathDelays {
    pub fn get(&self, endpoint: Endpoint) -> Option<&EdgeDelays> {
        match endpoint {
            Endpoint::Pad => self.to_pad.as_ref(),
            Endpoint::In => self.to_in.as_ref(),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct EdgeResult {
    pub endpoint: Endpoint,
    pub edge: Edge,
    pub sta_ns: f64,
    pub spice_ns: f64,
    pub relative_error: f64, // (STA - SPICE) / SPICE
    pub passed: bool,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct TimedPathReport {
    pub tolerance: f64,
    pub endpoints: Vec<Endpoint>,
    pub edges: Vec<EdgeResult>,
}

impl TimedPathReport {
    pub fn passed(&self) -> bool {
        self.check_rows().is_ok() && self.edges.iter().all(|edge| edge.passed)
    }

    /// Every named endpoint must have exactly one row per edge, and no other row may appear.
    fn check_rows(&self) -> Result<()> {
        check_endpoints(&self.endpoints).context("timed path report")?;
        for endpoint in Endpoint::BOTH {
            for edge in Edge::BOTH {
                let rows = self.edges.iter().filter(|row| row.endpoint == endpoint && row.edge == edge).count();
                let wanted = usize::from(self.endpoints.contains(&endpoint));
                if rows != wanted {
                    bail!("timed path report has {} {} rows for {}, not {}", rows, edge, endpoint, wanted);
                }
            }
        }
        Ok(())
    }

    /// Err on a missing row, or naming every edge that misses the tolerance.
    pub fn require_pass(&self) -> Result<()> {
        self.check_rows()?;
        let misses: Vec<String> = self
            .edges
            .iter()
            .filter(|edge| !edge.passed)
            .map(|edge| {
                format!(
                    "{} {} STA {:.4} ns against SPICE {:.4} ns ({:+.2} %)",
                    edge.endpoint,
                    edge.edge,
                    edge.sta_ns,
                    edge.spice_ns,
                    100.0 * edge.relative_error
                )
            })
            .collect();
        if !misses.is_empty() {
            bail!(
                "timed path misses the {} % limit: {}",
                100.0 * self.tolerance,
                misses.join("; ")
            );
        }
        Ok(())
    }
}

impl fmt::Display for TimedPathReport {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let names: Vec<String> = self.endpoints.iter().map(Endpoint::to_string).collect();
        writeln!(f, "timed path from A to {}, limit {} %", names.join(" and "), 100.0 * self.tolerance)?;
        writeln!(f, "end  edge  sta_ns    spice_ns  error")?;
        for edge in &self.edges {
            writeln!(
                f,
                "{:<4} {:<5} {:<9.4} {:<9.4} {:+.2} % {}",
                edge.endpoint.to_string(),
                edge.edge.to_string(),
                edge.sta_ns,
                edge.spice_ns,
                100.0 * edge.relative_error,
                if edge.passed { "pass" } else { "MISS" }
            )?;
        }
        Ok(())
    }
}

// PARSING

type Slots = [[Option<f64>; 2]; 2]; // endpoint, edge

fn store(
    slots: &mut Slots,
    tool: Tool,
    endpoint: Endpoint,
    edge: Edge,
    value: f64,
) -> std::result::Result<(), TimedPathError> {
    if !value.is_finite() || value <= 0.0 {
        return Err(TimedPathError::NotPositive { tool, endpoint, edge, value });
    }
    let slot = &mut slots[endpoint as usize][edge as usize];
    if slot.is_some() {
        return Err(TimedPathError::Repeated { tool, endpoint, edge });
    }
    *slot = Some(value);
    Ok(())
}

fn collect(slots: Slots, tool: Tool, endpoints: &[Endpoint]) -> std::result::Result<PathDelays, TimedPathError> {
    let delays = |endpoint: Endpoint| {
        if !endpoints.contains(&endpoint) {
            return Ok(None);
        }
        let value = |edge: Edge| {
            slots[endpoint as usize][edge as usize].ok_or(TimedPathError::Missing { tool, endpoint, edge })
        };
        Ok(Some(EdgeDelays { rise_ns: value(Edge::Rise)?, fall_ns: value(Edge::Fall)? }))
    };
    Ok(PathDelays { to_pad: delays(Endpoint::Pad)?, to_in: delays(Endpoint::In)? })
}

fn edge_named(word: &str) -> Option<Edge> {
    Edge::BOTH.into_iter().find(|edge| edge.word() == word)
}

fn endpoint_named(word: &str) -> Option<Endpoint> {
    Endpoint::BOTH.into_iter().find(|endpoint| endpoint.port() == word)
}

/// Reads `ARK_PATH <port> <edge> <ns>` lines of timed_path.tcl for the named
/// endpoints. Every other line that starts with `ARK_` must be `ARK_NO_PATH <port>
/// <edge>` (a failure) or is unparsed. A missing path to PAD is reported ahead of
/// one to IN. The script is asked for the named endpoints alone, so a line for
/// another one is an error.
pub fn parse_sta_output(text: &str, endpoints: &[Endpoint]) -> std::result::Result<PathDelays, TimedPathError> {
    let tool = Tool::Sta;
    let mut slots = Slots::default();
    let mut no_path: [Option<Edge>; 2] = [None, None];
    for line in text.lines().map(str::trim) {
        if !line.starts_with("ARK_") {
            continue;
        }
        let unparsed = || TimedPathError::Unparsed { tool, line: line.to_string() };
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["ARK_PATH", endpoint, edge, value] => {
                let endpoint = endpoint_named(endpoint).ok_or_else(unparsed)?;
                let edge = edge_named(edge).ok_or_else(unparsed)?;
                let value: f64 = value.parse().map_err(|_| unparsed())?;
                if !endpoints.contains(&endpoint) {
                    return Err(TimedPathError::Unrequested { tool, endpoint });
                }
                store(&mut slots, tool, endpoint, edge, value)?;
            }
            ["ARK_NO_PATH", endpoint, edge] => {
                let endpoint = endpoint_named(endpoint).ok_or_else(unparsed)?;
                let edge = edge_named(edge).ok_or_else(unparsed)?;
                if !endpoints.contains(&endpoint) {
                    return Err(TimedPathError::Unrequested { tool, endpoint });
                }
                no_path[endpoint as usize].get_or_insert(edge);
            }
            ["ARK_ERROR", ..] => {
                return Err(TimedPathError::Script(line["ARK_ERROR".len()..].trim().to_string()));
            }
            _ => return Err(unparsed()),
        }
    }
    if let Some(edge) = no_path[Endpoint::Pad as usize] {
        return Err(TimedPathError::NoPath(edge));
    }
    if let Some(edge) = no_path[Endpoint::In as usize] {
        return Err(TimedPathError::NoPathToIn(edge));
    }
    collect(slots, tool, endpoints)
}

/// Reads the deck's `path_<node>_<edge> = <s>` lines (node `pad` or `in`) into ns
/// for the named endpoints. Any other line that starts with `path_` is unparsed.
/// The deck measures both endpoints every time, so the value of an endpoint that
/// was not named must parse but is not judged, and may even be absent.
pub fn parse_spice_output(text: &str, endpoints: &[Endpoint]) -> std::result::Result<PathDelays, TimedPathError> {
    let tool = Tool::Ngspice;
    let mut slots = Slots::default();
    for line in text.lines().map(str::trim) {
        if !line.starts_with("path_") {
            continue;
        }
        let unparsed = || TimedPathError::Unparsed { tool, line: line.to_string() };
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, "=", value] = words.as_slice() else {
            return Err(unparsed());
        };
        let named = Endpoint::BOTH
            .into_iter()
            .flat_map(|endpoint| Edge::BOTH.map(|edge| (endpoint, edge)))
            .find(|(endpoint, edge)| *name == format!("path_{}_{}", endpoint.node(), edge.word()));
        let Some((endpoint, edge)) = named else {
            return Err(unparsed());
        };
        let seconds: f64 = value.parse().map_err(|_| unparsed())?;
        if endpoints.contains(&endpoint) {
            store(&mut slots, tool, endpoint, edge, seconds * 1e9)?;
        }
    }
    collect(slots, tool, endpoints)
}

/// Judges each named endpoint and edge: |STA - SPICE| / SPICE must not exceed
/// `tolerance`. A named endpoint that either tool did not time is an Err.
pub fn compare(
    sta: &PathDelays,
    spice: &PathDelays,
    endpoints: &[Endpoint],
    tolerance: f64,
) -> std::result::Result<TimedPathReport, TimedPathError> {
    let endpoints = ordered(endpoints);
    let mut edges = Vec::new();
    for endpoint in endpoints.iter().copied() {
        let missing = |tool| TimedPathError::Missing { tool, endpoint, edge: Edge::Rise };
        let sta_delays = sta.get(endpoint).ok_or(missing(Tool::Sta))?;
        let spice_delays = spice.get(endpoint).ok_or(missing(Tool::Ngspice))?;
        for edge in Edge::BOTH {
            let sta_ns = sta_delays.get(edge);
            let spice_ns = spice_delays.get(edge);
            let relative_error = (sta_ns - spice_ns) / spice_ns;
            edges.push(EdgeResult {
                endpoint,
                edge,
                sta_ns,
                spice_ns,
                relative_error,
                passed: relative_error.is_finite() && relative_error.abs() <= tolerance,
            });
        }
    }
    Ok(TimedPathReport { tolerance, endpoints, edges })
}

// DECK

fn ramp_ns(transition_ns: f64) -> f64 {
    transition_ns / (SLEW_UPPER - SLEW_LOWER)
}

fn seconds(ns: f64) -> String {
    format!("{:e}", ns * 1e-9)
}

fn plain_path(path: &Path) -> Result<String> {
    let text = path.display().to_string();
    if text.contains(char::is_whitespace) {
        bail!("path '{}' holds white space, which a deck or Tcl list cannot carry", text);
    }
    Ok(text)
}

/// Field values of templates/timed_path.sp, with `models` the lines of the model library's
/// section (`spice::library::section`); input paths must already be absolute.
pub fn deck_fields(opts: &TimedPathOptions, models: &str) -> Result<BTreeMap<String, String>> {
    let ramp = ramp_ns(opts.transition_ns);
    let fall_start = EDGE_NS + ramp + HIGH_NS;
    let values = [
        ("models", models.to_string()),
        ("cell_netlist", plain_path(&opts.cell_netlist)?),
        ("pad_netlist", plain_path(&opts.pad_netlist)?),
        ("temp", opts.temp.to_string()),
        ("vccd", opts.vccd.to_string()),
        ("vcchib", opts.vcchib.to_string()),
        ("vddio", opts.vddio.to_string()),
        ("t_edge", seconds(EDGE_NS)),
        ("ramp", seconds(ramp)),
        ("width", seconds(HIGH_NS)),
        ("period", seconds(2.0 * STOP_NS)),
        ("load", format!("{:e}", opts.load_pf * 1e-12)),
        ("in_load", format!("{:e}", opts.in_load_pf * 1e-12)),
        ("tstep", seconds(STEP_NS)),
        ("tstop", seconds(STOP_NS)),
        ("a_threshold", (DELAY_THRESHOLD * opts.vccd).to_string()),
        ("pad_threshold", (DELAY_THRESHOLD * opts.vddio).to_string()),
        ("in_threshold", (DELAY_THRESHOLD * opts.vcchib).to_string()),
        ("rise_after", seconds(EDGE_NS / 2.0)),
        ("fall_after", seconds(fall_start - EDGE_NS / 2.0)),
    ];
    Ok(values.into_iter().map(|(name, value)| (name.to_string(), value)).collect())
}

// VIEW

/// The IN load must lie on the load index of every PAD to IN table, so that
/// OpenSTA interpolates there and never extrapolates.
pub fn check_in_load(library: &Group, in_load_pf: f64) -> Result<()> {
    let cell = library.group("cell", PAD_CELL).with_context(|| format!("the view has no cell {}", PAD_CELL))?;
    let pin = cell.group("pin", "IN").context("the view has no pin IN")?;
    let wanted = normalise_when(IN_WHEN);
    let timing = pin
        .groups("timing")
        .find(|timing| {
            timing.simple("related_pin").map(|value| value.text.trim()) == Some("PAD")
                && timing.simple("when").map(|value| normalise_when(&value.text)).as_ref() == Some(&wanted)
        })
        .with_context(|| format!("the view has no PAD to IN timing when {}", IN_WHEN))?;

    for kind in IN_TABLES {
        let group = timing.groups(kind).next().with_context(|| format!("PAD to IN has no {}", kind))?;
        let template = group.name().unwrap_or("");
        let variable = library
            .group("lu_table_template", template)
            .and_then(|template| template.simple("variable_2"))
            .map(|value| value.text.trim());
        if variable != Some(LOAD_VARIABLE) {
            bail!("PAD to IN {} (template '{}') has no {} as its second index", kind, template, LOAD_VARIABLE);
        }
        let table = liberty::table_from_group(group, library).with_context(|| format!("PAD to IN {}", kind))?;
        let (Some(&first), Some(&last)) = (table.index_2.first(), table.index_2.last()) else {
            bail!("PAD to IN {} has an empty load index", kind);
        };
        if in_load_pf < first || in_load_pf > last {
            bail!(
                "IN load {} pF lies off the PAD to IN {} load index ({} to {} pF)",
                in_load_pf,
                kind,
                first,
                last
            );
        }
    }
    Ok(())
}

// TOOLS

fn absolute(path: &Path, what: &str) -> Result<PathBuf> {
    fs::canonicalize(path).with_context(|| format!("{} {} does not exist", what, path.display()))
}

/// Resolves every input to an absolute path, failing on the first that is missing.
fn resolved(opts: &TimedPathOptions) -> Result<TimedPathOptions> {
    opts.validate()?;
    fs::create_dir_all(&opts.work_dir)
        .with_context(|| format!("creating work folder {}", opts.work_dir.display()))?;
    Ok(TimedPathOptions {
        work_dir: absolute(&opts.work_dir, "work folder")?,
        sta: absolute(&opts.sta, "OpenSTA")?,
        ngspice: absolute(&opts.ngspice, "ngspice")?,
        script: absolute(&opts.script, "STA script")?,
        verilog: absolute(&opts.verilog, "Verilog netlist")?,
        cell_liberty: absolute(&opts.cell_liberty, "cell Liberty")?,
        pad_liberty: absolute(&opts.pad_liberty, "pad Liberty")?,
        template: absolute(&opts.template, "deck template")?,
        models: absolute(&opts.models, "model library")?,
        cell_netlist: absolute(&opts.cell_netlist, "cell netlist")?,
        pad_netlist: absolute(&opts.pad_netlist, "pad netlist")?,
        ..opts.clone()
    })
}

fn sta_step(opts: &TimedPathOptions) -> Result<PathDelays> {
    if opts.wants(Endpoint::In) {
        let library = liberty::parse_file(&opts.pad_liberty)
            .with_context(|| format!("reading {}", opts.pad_liberty.display()))?;
        check_in_load(&library, opts.in_load_pf)
            .with_context(|| format!("checking {}", opts.pad_liberty.display()))?;
    }

    let ports: Vec<&str> = ordered(&opts.endpoints).into_iter().map(Endpoint::port).collect();
    let libraries = [plain_path(&opts.cell_liberty)?, plain_path(&opts.pad_liberty)?].join(" ");
    let mut command = Command::new(&opts.sta);
    command
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&opts.script)
        .env("ARK_LIBERTY", libraries)
        .env("ARK_VERILOG", plain_path(&opts.verilog)?)
        .env("ARK_TOP", &opts.top)
        .env("ARK_TRANSITION", opts.transition_ns.to_string())
        .env("ARK_LOAD", opts.load_pf.to_string())
        .env("ARK_IN_LOAD", opts.in_load_pf.to_string())
        .env("ARK_ENDPOINTS", ports.join(" "));
    let run = run_tool(command, &opts.work_dir, "sta", opts.sta_timeout)?;

    // A missing path exits 2, so its own error goes ahead of the exit status.
    let parsed = parse_sta_output(&format!("{}\n{}", run.stdout, run.stderr), &opts.endpoints);
    match parsed {
        Err(error @ (TimedPathError::NoPath(_) | TimedPathError::NoPathToIn(_) | TimedPathError::Script(_))) => {
            Err(error.into())
        }
        _ if !run.status.success() => bail!("OpenSTA exited with {}:\n{}", run.status, run.tail()),
        parsed => Ok(parsed?),
    }
}

fn spice_step(opts: &TimedPathOptions) -> Result<PathDelays> {
    let template = fs::read_to_string(&opts.template)
        .with_context(|| format!("reading {}", opts.template.display()))?;
    plain_path(&opts.models)?;
    let models = spice::library::section(&opts.models, &opts.corner)?;
    let deck = spice::deck::fill(&template, &deck_fields(opts, &models)?)
        .with_context(|| format!("filling {}", opts.template.display()))?;
    let deck_path = opts.work_dir.join("timed_path.sp");
    fs::write(&deck_path, deck).with_context(|| format!("writing {}", deck_path.display()))?;

    // The characterisation runs use these settings, so the reference does too. A
    // .spiceinit in the work folder also keeps one found in HOME out of the run.
    let init_path = opts.work_dir.join(".spiceinit");
    fs::write(&init_path, SPICEINIT).with_context(|| format!("writing {}", init_path.display()))?;

    let mut command = Command::new(&opts.ngspice);
    command.arg("-b").arg("timed_path.sp").env("OMP_NUM_THREADS", "1");
    let run = run_tool(command, &opts.work_dir, "ngspice", opts.spice_timeout)?;
    if !run.status.success() {
        bail!("ngspice exited with {}:\n{}", run.status, run.tail());
    }
    Ok(parse_spice_output(&run.stdout, &opts.endpoints)?)
}

/// OpenSTA's delays from A to each endpoint of `opts.endpoints`, each edge in ns.
pub fn run_sta_paths(opts: &TimedPathOptions) -> Result<PathDelays> {
    sta_step(&resolved(opts)?)
}

/// OpenSTA's delay from A to PAD alone, from the same run as `run_sta_paths`.
pub fn run_sta(opts: &TimedPathOptions) -> Result<EdgeDelays> {
    run_sta_paths(opts)?.to_pad.context("the timed path options do not name PAD")
}

/// Runs OpenSTA, then ngspice, in `opts.work_dir`. A tool failure, a missing path or
/// an unparsed result is an Err; a miss of the tolerance shows in the report.
pub fn run_timed_path(opts: &TimedPathOptions) -> Result<TimedPathReport> {
    let opts = resolved(opts)?;
    let sta = sta_step(&opts)?;
    let spice = spice_step(&opts)?;
    Ok(compare(&sta, &spice, &opts.endpoints, opts.tolerance)?)
}

/// The CI gate: the full run, with a miss of any named endpoint or edge as an Err.
pub fn timed_path_gate(opts: &TimedPathOptions) -> Result<TimedPathReport> {
    let report = run_timed_path(opts)?;
    report.require_pass()?;
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;

    const STA_NORMAL: &str = "\
Warning 1171: pad.lib line 33, default_fanout_load is 0.0.
Startpoint: A (input port)
                                 5.0056   data arrival time
ARK_PATH PAD rise 5.005578
ARK_PATH PAD fall 5.287195
Endpoint: IN (output port)
                                 6.5120   data arrival time
ARK_PATH IN rise 6.512034
ARK_PATH IN fall 7.104482
";

    const SPICE_NORMAL: &str = "\
delay_pad_rise      =  5.011298e-09 targ=  1.509463e-08 trig=  1.008333e-08
delay_pad_fall      =  5.285005e-09 targ=  6.053500e-08 trig=  5.525000e-08
delay_in_rise       =  6.583320e-09 targ=  1.666665e-08 trig=  1.008333e-08
delay_in_fall       =  7.021150e-09 targ=  6.227115e-08 trig=  5.525000e-08
path_pad_rise = 5.011298e-09
path_pad_fall = 5.285005e-09
path_in_rise = 6.583320e-09
path_in_fall = 7.021150e-09
";

    fn delays(rise_ns: f64, fall_ns: f64) -> EdgeDelays {
        EdgeDelays { rise_ns, fall_ns }
    }

    fn paths(pad: (f64, f64), input: (f64, f64)) -> PathDelays {
        PathDelays { to_pad: Some(delays(pad.0, pad.1)), to_in: Some(delays(input.0, input.1)) }
    }

    fn without(text: &str, lines: &[&str]) -> String {
        let mut text = text.to_string();
        for line in lines {
            assert!(text.contains(line), "{line}");
            text = text.replace(&format!("{line}\n"), "");
        }
        text
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    fn flattened(delays: &PathDelays) -> [f64; 4] {
        let (pad, input) = (delays.to_pad.unwrap(), delays.to_in.unwrap());
        [pad.rise_ns, pad.fall_ns, input.rise_ns, input.fall_ns]
    }

    // OPENSTA

    #[test]
    fn sta_normal_report() {
        let parsed = parse_sta_output(STA_NORMAL, &Endpoint::BOTH).unwrap();
        assert_eq!(parsed, paths((5.005578, 5.287195), (6.512034, 7.104482)));
        assert_eq!(flattened(&parsed), [5.005578, 5.287195, 6.512034, 7.104482]);
    }

    #[test]
    fn sta_missing_edge_fails() {
        let cases = [
            ("ARK_PATH PAD rise 5.005578", Endpoint::Pad, Edge::Rise),
            ("ARK_PATH PAD fall 5.287195", Endpoint::Pad, Edge::Fall),
            ("ARK_PATH IN rise 6.512034", Endpoint::In, Edge::Rise),
            ("ARK_PATH IN fall 7.104482", Endpoint::In, Edge::Fall),
        ];
        for (line, endpoint, edge) in cases {
            let error = parse_sta_output(&without(STA_NORMAL, &[line]), &Endpoint::BOTH).unwrap_err();
            assert_eq!(error, TimedPathError::Missing { tool: Tool::Sta, endpoint, edge }, "{line}");
        }
    }

    #[test]
    fn sta_missing_endpoint_fails() {
        let text = without(STA_NORMAL, &["ARK_PATH IN rise 6.512034", "ARK_PATH IN fall 7.104482"]);
        let error = parse_sta_output(&text, &Endpoint::BOTH).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Sta, endpoint: Endpoint::In, edge: Edge::Rise });
        let text = without(STA_NORMAL, &["ARK_PATH PAD rise 5.005578", "ARK_PATH PAD fall 5.287195"]);
        let error = parse_sta_output(&text, &Endpoint::BOTH).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Sta, endpoint: Endpoint::Pad, edge: Edge::Rise });
    }

    #[test]
    fn sta_no_path_fails() {
        let text = "ARK_PATH PAD rise 5.0\nARK_PATH PAD fall 5.3\nARK_NO_PATH IN rise\nARK_NO_PATH IN fall\n";
        assert_eq!(parse_sta_output(text, &Endpoint::BOTH).unwrap_err(), TimedPathError::NoPathToIn(Edge::Rise));
        let text = "ARK_PATH PAD rise 5.0\nARK_PATH PAD fall 5.3\nARK_PATH IN rise 6.5\nARK_NO_PATH IN fall\n";
        assert_eq!(parse_sta_output(text, &Endpoint::BOTH).unwrap_err(), TimedPathError::NoPathToIn(Edge::Fall));
        let text = "ARK_PATH PAD rise 5.0\nARK_NO_PATH PAD fall\nARK_PATH IN rise 6.5\nARK_PATH IN fall 7.1\n";
        assert_eq!(parse_sta_output(text, &Endpoint::BOTH).unwrap_err(), TimedPathError::NoPath(Edge::Fall));
        assert!(parse_sta_output("", &Endpoint::BOTH).is_err());
    }

    #[test]
    fn sta_no_path_to_pad_goes_ahead_of_in_in_either_order() {
        let text = "ARK_NO_PATH IN rise\nARK_NO_PATH PAD fall\n";
        assert_eq!(parse_sta_output(text, &Endpoint::BOTH).unwrap_err(), TimedPathError::NoPath(Edge::Fall));
        let text = "ARK_NO_PATH PAD fall\nARK_NO_PATH IN rise\n";
        assert_eq!(parse_sta_output(text, &Endpoint::BOTH).unwrap_err(), TimedPathError::NoPath(Edge::Fall));
    }

    #[test]
    fn sta_garbled_line_fails() {
        let lines = [
            "ARK_PATH IN rise 6.51x",
            "ARK_PATH IN rise",
            "ARK_PATH IN rise 6.51 ns",
            "ARK_PATH rise 6.51",
            "ARK_PATH in rise 6.51",
            "ARK_PATH IN_H rise 6.51",
            "ARK_PATH IN up 6.51",
            "ARK_PATHS IN rise 6.51",
            "ARK_NO_PATH IN",
            "ARK_NO_PATH OUT rise",
        ];
        for line in lines {
            let text = STA_NORMAL.replace("ARK_PATH IN rise 6.512034", line);
            let error = parse_sta_output(&text, &Endpoint::BOTH).unwrap_err();
            assert_eq!(error, TimedPathError::Unparsed { tool: Tool::Sta, line: line.to_string() }, "{line}");
        }
    }

    #[test]
    fn sta_zero_negative_and_nan_fail() {
        for value in ["0.000000", "-1.2", "NaN", "inf"] {
            let text = STA_NORMAL.replace("7.104482", value);
            let error = parse_sta_output(&text, &Endpoint::BOTH).unwrap_err();
            assert!(
                matches!(error, TimedPathError::NotPositive { endpoint: Endpoint::In, edge: Edge::Fall, .. }),
                "{value}: {error}"
            );
        }
    }

    #[test]
    fn sta_repeated_line_and_script_error_fail() {
        let text = format!("{STA_NORMAL}ARK_PATH IN rise 6.6\n");
        let error = parse_sta_output(&text, &Endpoint::BOTH).unwrap_err();
        assert_eq!(error, TimedPathError::Repeated { tool: Tool::Sta, endpoint: Endpoint::In, edge: Edge::Rise });
        let text = format!("{STA_NORMAL}ARK_PATH PAD fall 5.3\n");
        let error = parse_sta_output(&text, &Endpoint::BOTH).unwrap_err();
        assert_eq!(error, TimedPathError::Repeated { tool: Tool::Sta, endpoint: Endpoint::Pad, edge: Edge::Fall });
        let text = format!("{STA_NORMAL}ARK_ERROR design has no port IN\n");
        let error = parse_sta_output(&text, &Endpoint::BOTH).unwrap_err();
        assert_eq!(error, TimedPathError::Script("design has no port IN".to_string()));
    }

    // NGSPICE

    #[test]
    fn spice_normal_report() {
        let parsed = flattened(&parse_spice_output(SPICE_NORMAL, &Endpoint::BOTH).unwrap());
        for (value, expected) in parsed.into_iter().zip([5.011298, 5.285005, 6.583320, 7.021150]) {
            assert!(close(value, expected), "{value} against {expected}");
        }
    }

    #[test]
    fn spice_missing_edge_and_endpoint_fail() {
        let cases = [
            ("path_pad_rise = 5.011298e-09", Endpoint::Pad, Edge::Rise),
            ("path_pad_fall = 5.285005e-09", Endpoint::Pad, Edge::Fall),
            ("path_in_rise = 6.583320e-09", Endpoint::In, Edge::Rise),
            ("path_in_fall = 7.021150e-09", Endpoint::In, Edge::Fall),
        ];
        for (line, endpoint, edge) in cases {
            let error = parse_spice_output(&without(SPICE_NORMAL, &[line]), &Endpoint::BOTH).unwrap_err();
            assert_eq!(error, TimedPathError::Missing { tool: Tool::Ngspice, endpoint, edge }, "{line}");
        }
        let text = SPICE_NORMAL
            .replace("path_in_rise = 6.583320e-09\n", "Error: no such vector delay_in_rise\n")
            .replace("path_in_fall = 7.021150e-09\n", "");
        let error = parse_spice_output(&text, &Endpoint::BOTH).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Ngspice, endpoint: Endpoint::In, edge: Edge::Rise });
    }

    #[test]
    fn spice_garbled_line_fails() {
        let lines = [
            "path_in_fall = 7.0e-09x",
            "path_in_fall = ",
            "path_in_fall=7.0e-09",
            "path_in_fall = 7.0e-09 s",
            "path_in_fallen = 7.0e-09",
            "path_fall = 7.0e-09",
            "path_in_h_fall = 7.0e-09",
        ];
        for line in lines {
            let text = SPICE_NORMAL.replace("path_in_fall = 7.021150e-09", line);
            let error = parse_spice_output(&text, &Endpoint::BOTH).unwrap_err();
            assert_eq!(error, TimedPathError::Unparsed { tool: Tool::Ngspice, line: line.trim().to_string() }, "{line}");
        }
    }

    #[test]
    fn spice_repeated_and_negative_fail() {
        let text = format!("{SPICE_NORMAL}path_in_fall = 7.1e-09\n");
        let error = parse_spice_output(&text, &Endpoint::BOTH).unwrap_err();
        assert_eq!(error, TimedPathError::Repeated { tool: Tool::Ngspice, endpoint: Endpoint::In, edge: Edge::Fall });
        let text = SPICE_NORMAL.replace("path_in_rise = 6.583320e-09", "path_in_rise = -1.2e-10");
        let error = parse_spice_output(&text, &Endpoint::BOTH).unwrap_err();
        assert!(
            matches!(error, TimedPathError::NotPositive { endpoint: Endpoint::In, edge: Edge::Rise, .. }),
            "{error}"
        );
    }

    // COMPARISON

    #[test]
    fn error_just_past_limit_fails_and_just_under_passes() {
        let spice = paths((2.0, 3.0), (4.0, 5.0));
        let scaled = |factors: [f64; 4]| {
            paths((2.0 * factors[0], 3.0 * factors[1]), (4.0 * factors[2], 5.0 * factors[3]))
        };

        let report = compare(&scaled([1.0999, 0.9001, 1.0999, 0.9001]), &spice, &Endpoint::BOTH, TOLERANCE).unwrap();
        assert!(report.passed());
        assert!(report.require_pass().is_ok());

        // Each endpoint and edge in turn, just past the limit on either side
        for index in 0..4 {
            for (past, inside) in [(1.1001, 1.0999), (0.8999, 0.9001)] {
                let mut factors = [inside; 4];
                factors[index] = past;
                let report = compare(&scaled(factors), &spice, &Endpoint::BOTH, TOLERANCE).unwrap();
                let verdicts: Vec<bool> = report.edges.iter().map(|edge| edge.passed).collect();
                let expected: Vec<bool> = (0..4).map(|other| other != index).collect();
                assert_eq!(verdicts, expected, "index {index}, factor {past}");
                assert!(!report.passed());
                assert!(report.require_pass().is_err());
            }
        }
    }

    #[test]
    fn miss_names_endpoint_and_edge() {
        let sta = paths((2.0, 3.0), (4.0 * 1.2, 5.0));
        let report = compare(&sta, &paths((2.0, 3.0), (4.0, 5.0)), &Endpoint::BOTH, TOLERANCE).unwrap();
        let message = report.require_pass().unwrap_err().to_string();
        assert!(message.contains("IN rise STA 4.8000 ns against SPICE 4.0000 ns (+20.00 %)"), "{message}");
        assert!(!message.contains("PAD"), "{message}");
        let text = report.to_string();
        assert!(text.contains("IN   rise  4.8000"), "{text}");
        assert!(text.contains("PAD  fall  3.0000"), "{text}");
    }

    #[test]
    fn relative_error_against_spice() {
        let sta = paths((5.005578, 5.287195), (6.512034, 7.104482));
        let spice = paths((5.011298, 5.285005), (6.583320, 7.021150));
        let report = compare(&sta, &spice, &Endpoint::BOTH, TOLERANCE).unwrap();
        let order: Vec<(Endpoint, Edge)> = report.edges.iter().map(|edge| (edge.endpoint, edge.edge)).collect();
        assert_eq!(
            order,
            [(Endpoint::Pad, Edge::Rise), (Endpoint::Pad, Edge::Fall), (Endpoint::In, Edge::Rise), (Endpoint::In, Edge::Fall)]
        );
        let expected = (7.104482 - 7.021150) / 7.021150;
        assert!(close(report.edges[3].relative_error, expected));
        let expected = (6.512034 - 6.583320) / 6.583320;
        assert!(close(report.edges[2].relative_error, expected));
        assert!(report.passed());
    }

    #[test]
    fn empty_report_fails() {
        for endpoints in [Endpoint::BOTH.to_vec(), vec![Endpoint::Pad], Vec::new()] {
            let report = TimedPathReport { tolerance: TOLERANCE, endpoints, edges: Vec::new() };
            assert!(!report.passed());
            assert!(report.require_pass().is_err());
        }
    }

    #[test]
    fn report_with_a_row_missing_or_unnamed_fails() {
        let both = paths((2.0, 3.0), (4.0, 5.0));
        let mut report = compare(&both, &both, &Endpoint::BOTH, TOLERANCE).unwrap();
        report.edges.pop();
        assert!(!report.passed());
        let message = report.require_pass().unwrap_err().to_string();
        assert!(message.contains("0 fall rows for IN, not 1"), "{message}");

        let mut report = compare(&both, &both, &Endpoint::BOTH, TOLERANCE).unwrap();
        report.endpoints = vec![Endpoint::Pad];
        assert!(!report.passed());
        let message = report.require_pass().unwrap_err().to_string();
        assert!(message.contains("1 rise rows for IN, not 0"), "{message}");
    }

    // ENDPOINTS

    const STA_IN_LINES: [&str; 4] = [
        "Endpoint: IN (output port)",
        "                                 6.5120   data arrival time",
        "ARK_PATH IN rise 6.512034",
        "ARK_PATH IN fall 7.104482",
    ];

    const SPICE_IN_LINES: [&str; 4] = [
        "delay_in_rise       =  6.583320e-09 targ=  1.666665e-08 trig=  1.008333e-08",
        "delay_in_fall       =  7.021150e-09 targ=  6.227115e-08 trig=  5.525000e-08",
        "path_in_rise = 6.583320e-09",
        "path_in_fall = 7.021150e-09",
    ];

    #[test]
    fn pad_alone_passes_with_in_absent_from_both_tools() {
        let pad = [Endpoint::Pad];
        let sta = parse_sta_output(&without(STA_NORMAL, &STA_IN_LINES), &pad).unwrap();
        let spice = parse_spice_output(&without(SPICE_NORMAL, &SPICE_IN_LINES), &pad).unwrap();
        assert_eq!(sta.to_in, None);
        assert_eq!(spice.to_in, None);
        assert_eq!(sta.to_pad, Some(delays(5.005578, 5.287195)));

        let report = compare(&sta, &spice, &pad, TOLERANCE).unwrap();
        let rows: Vec<(Endpoint, Edge)> = report.edges.iter().map(|edge| (edge.endpoint, edge.edge)).collect();
        assert_eq!(rows, [(Endpoint::Pad, Edge::Rise), (Endpoint::Pad, Edge::Fall)]);
        assert!(report.passed());
        assert!(report.require_pass().is_ok());
        let text = report.to_string();
        assert!(text.starts_with("timed path from A to PAD, limit 10 %"), "{text}");
        assert!(!text.contains("IN"), "{text}");
    }

    #[test]
    fn pad_alone_leaves_the_in_values_of_the_deck_unjudged() {
        let pad = [Endpoint::Pad];
        let text = SPICE_NORMAL.replace("path_in_rise = 6.583320e-09", "path_in_rise = -1.2e-10");
        let spice = parse_spice_output(&format!("{text}path_in_rise = 7.1e-09\n"), &pad).unwrap();
        assert_eq!(spice.to_in, None);
        assert!(close(spice.to_pad.unwrap().fall_ns, 5.285005));

        // A garbled line still fails, whichever endpoint it names
        let text = SPICE_NORMAL.replace("path_in_fall = 7.021150e-09", "path_in_fall = 7.0e-09x");
        let error = parse_spice_output(&text, &pad).unwrap_err();
        assert!(matches!(error, TimedPathError::Unparsed { tool: Tool::Ngspice, .. }), "{error}");
    }

    #[test]
    fn pad_alone_refuses_an_in_line_from_opensta() {
        let pad = [Endpoint::Pad];
        let error = parse_sta_output(STA_NORMAL, &pad).unwrap_err();
        assert_eq!(error, TimedPathError::Unrequested { tool: Tool::Sta, endpoint: Endpoint::In });
        let text = without(STA_NORMAL, &STA_IN_LINES) + "ARK_NO_PATH IN rise\n";
        let error = parse_sta_output(&text, &pad).unwrap_err();
        assert_eq!(error, TimedPathError::Unrequested { tool: Tool::Sta, endpoint: Endpoint::In });
    }

    #[test]
    fn pad_alone_still_needs_both_pad_edges() {
        let pad = [Endpoint::Pad];
        let text = without(STA_NORMAL, &STA_IN_LINES);
        let error = parse_sta_output(&without(&text, &["ARK_PATH PAD fall 5.287195"]), &pad).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Sta, endpoint: Endpoint::Pad, edge: Edge::Fall });
        let error = parse_spice_output(&without(SPICE_NORMAL, &["path_pad_rise = 5.011298e-09"]), &pad).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Ngspice, endpoint: Endpoint::Pad, edge: Edge::Rise });
        let text = without(STA_NORMAL, &STA_IN_LINES).replace("ARK_PATH PAD rise 5.005578", "ARK_NO_PATH PAD rise");
        assert_eq!(parse_sta_output(&text, &pad).unwrap_err(), TimedPathError::NoPath(Edge::Rise));
    }

    #[test]
    fn both_fail_when_one_tool_misses_in() {
        let both = Endpoint::BOTH;
        let missing = |tool| TimedPathError::Missing { tool, endpoint: Endpoint::In, edge: Edge::Rise };
        let error = parse_sta_output(&without(STA_NORMAL, &STA_IN_LINES), &both).unwrap_err();
        assert_eq!(error, missing(Tool::Sta));
        let error = parse_spice_output(&without(SPICE_NORMAL, &SPICE_IN_LINES), &both).unwrap_err();
        assert_eq!(error, missing(Tool::Ngspice));

        // The same through compare, with IN from one tool only
        let full = paths((2.0, 3.0), (4.0, 5.0));
        let pad_only = PathDelays { to_in: None, ..full };
        assert_eq!(compare(&pad_only, &full, &both, TOLERANCE).unwrap_err(), missing(Tool::Sta));
        assert_eq!(compare(&full, &pad_only, &both, TOLERANCE).unwrap_err(), missing(Tool::Ngspice));
        assert!(compare(&pad_only, &pad_only, &[Endpoint::In], TOLERANCE).is_err());
    }

    #[test]
    fn empty_or_repeated_endpoint_list_is_refused() {
        let mut opts = TimedPathOptions::new(Path::new("/repo"), Path::new("/pdk"), Path::new("/work"));
        assert_eq!(opts.endpoints, Endpoint::BOTH);
        opts.endpoints = vec![Endpoint::Pad];
        assert!(opts.validate().is_ok());
        opts.endpoints = Vec::new();
        let message = format!("{:#}", opts.validate().unwrap_err());
        assert!(message.contains("names no endpoint"), "{message}");
        opts.endpoints = vec![Endpoint::In, Endpoint::Pad, Endpoint::In];
        let message = format!("{:#}", opts.validate().unwrap_err());
        assert!(message.contains("names the endpoint IN twice"), "{message}");

        let full = paths((2.0, 3.0), (4.0, 5.0));
        let report = compare(&full, &full, &[], TOLERANCE).unwrap();
        assert!(report.edges.is_empty());
        assert!(!report.passed());
        assert!(report.require_pass().is_err());
    }

    #[test]
    fn endpoint_names_are_the_port_names() {
        assert_eq!("PAD".parse::<Endpoint>().unwrap(), Endpoint::Pad);
        assert_eq!("IN".parse::<Endpoint>().unwrap(), Endpoint::In);
        for text in ["", "pad", "in", "OUT", "PAD,IN", "IN_H"] {
            let error = text.parse::<Endpoint>().unwrap_err();
            assert_eq!(error, TimedPathError::UnknownEndpoint(text.to_string()), "{text}");
        }
    }

    // VIEW

    const VIEW: &str = "library (v) {
        lu_table_template (t) { variable_1 : input_net_transition; index_1 (\"0.01, 2.5\"); variable_2 : total_output_net_capacitance; index_2 (\"0.01, 0.3\"); }
        lu_table_template (swapped) { variable_1 : total_output_net_capacitance; index_1 (\"0.01, 0.3\"); variable_2 : input_net_transition; index_2 (\"0.01, 2.5\"); }
        cell (sky130_fd_io__top_gpiov2) { pin (IN) {
            timing () { related_pin : \"PAD\"; when : \"IB_MODE_SEL\";
                cell_rise (t) { index_2 (\"0.1, 0.3\"); values (\"1, 2\", \"3, 4\"); } cell_fall (t) { values (\"1, 2\", \"3, 4\"); }
                rise_transition (t) { values (\"1, 2\", \"3, 4\"); } fall_transition (t) { values (\"1, 2\", \"3, 4\"); } }
            timing () { related_pin : \"PAD\"; when : \"( !IB_MODE_SEL & !VTRIP_SEL )\";
                cell_rise (t) { values (\"1, 2\", \"3, 4\"); } cell_fall (t) { values (\"1, 2\", \"3, 4\"); }
                rise_transition (t) { values (\"1, 2\", \"3, 4\"); } fall_transition (t) { index_2 (\"0.02, 0.25\"); values (\"1, 2\", \"3, 4\"); } } } } }";

    fn view(text: &str) -> Group {
        liberty::parse_str(text, "view").unwrap()
    }

    #[test]
    fn in_load_on_the_index_passes() {
        for load in [0.02, 0.05, 0.25] {
            assert!(check_in_load(&view(VIEW), load).is_ok(), "{load}");
        }
    }

    #[test]
    fn in_load_just_off_the_index_fails() {
        // Only the arc of !IB_MODE_SEL & !VTRIP_SEL counts, and its fall_transition index is the narrowest
        for load in [0.0199, 0.2501] {
            let error = format!("{:#}", check_in_load(&view(VIEW), load).unwrap_err());
            assert!(error.contains("fall_transition load index (0.02 to 0.25 pF)"), "{load}: {error}");
        }
    }

    #[test]
    fn view_without_the_arc_fails() {
        let cases = [
            VIEW.replace("( !IB_MODE_SEL & !VTRIP_SEL )", "( !IB_MODE_SEL & VTRIP_SEL )"),
            VIEW.replace("related_pin : \"PAD\"; when : \"(", "related_pin : \"INP_DIS\"; when : \"("),
            VIEW.replace("pin (IN)", "pin (IN_H)"),
            VIEW.replace("cell (sky130_fd_io__top_gpiov2)", "cell (nokit)"),
            VIEW.replace(
                "rise_transition (t) { values (\"1, 2\", \"3, 4\"); } fall_transition (t) { index_2",
                "fall_transition (t) { index_2",
            ),
        ];
        for (index, text) in cases.iter().enumerate() {
            assert!(check_in_load(&view(text), 0.05).is_err(), "case {index}");
        }
    }

    #[test]
    fn load_on_the_wrong_axis_or_garbled_table_fails() {
        let text = VIEW.replace(
            "rise_transition (t) { values (\"1, 2\", \"3, 4\"); } fall_transition",
            "rise_transition (swapped) { values (\"1, 2\", \"3, 4\"); } fall_transition",
        );
        let error = format!("{:#}", check_in_load(&view(&text), 0.05).unwrap_err());
        assert!(error.contains("has no total_output_net_capacitance as its second index"), "{error}");
        let text = VIEW.replace("values (\"1, 2\", \"3, 4\"); } } } } }", "values (\"1, 2\", \"3\"); } } } } }");
        assert!(check_in_load(&view(&text), 0.05).is_err());
    }

    // DECK AND OPTIONS

    #[test]
    fn deck_fields_follow_the_options() {
        let mut opts = TimedPathOptions::new(Path::new("/repo"), Path::new("/pdk"), Path::new("/work"));
        opts.transition_ns = 0.12;
        opts.vcchib = 1.65;
        opts.in_load_pf = 0.12;
        let fields = deck_fields(&opts, "* models\n").unwrap();
        let number = |name: &str| fields[name].parse::<f64>().unwrap();
        let check = |name: &str, expected: f64| {
            assert!(close(number(name), expected), "{name} = {}", fields[name]);
        };
        check("ramp", 0.2e-9);
        check("load", 10e-12);
        check("in_load", 0.12e-12);
        check("a_threshold", 0.9);
        check("pad_threshold", 1.65);
        check("in_threshold", 0.825);
        check("t_edge", 10e-9);
        check("rise_after", 5e-9);
        check("fall_after", (10.0 + 0.2 + 45.0 - 5.0) * 1e-9);
        assert_eq!(fields["models"], "* models\n");
        assert_eq!(fields["pad_netlist"], "/repo/build/netlist/tt.sp");
    }

    #[test]
    fn template_takes_every_field() {
        let template = include_str!("../../../templates/timed_path.sp");
        let opts = TimedPathOptions::new(Path::new("/repo"), Path::new("/pdk"), Path::new("/work"));
        let deck = spice::deck::fill(template, &deck_fields(&opts, "* models\n").unwrap()).unwrap();
        assert!(!deck.contains('{') && !deck.contains('}'));
        assert!(deck.contains("CLOAD pad 0 1e-11"));
        let line = deck.lines().find(|line| line.starts_with("CIN ")).unwrap();
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words[..3], ["CIN", "in", "0"]);
        assert!(close(words[3].parse::<f64>().unwrap(), 0.05e-12), "{line}");
        assert_eq!(deck.lines().filter(|line| line.contains(" in ")).count(), 2, "only the pad and CIN on IN");
        for name in ["path_pad_rise", "path_pad_fall", "path_in_rise", "path_in_fall"] {
            assert!(deck.contains(&format!("print {name}\n")), "{name}");
        }
    }

    #[test]
    fn bad_options_fail() {
        let base = TimedPathOptions::new(Path::new("/repo"), Path::new("/pdk"), Path::new("/work"));
        assert!(base.validate().is_ok());
        let cases: [fn(&mut TimedPathOptions); 7] = [
            |opts| opts.load_pf = 0.0,
            |opts| opts.in_load_pf = 0.0,
            |opts| opts.in_load_pf = f64::INFINITY,
            |opts| opts.transition_ns = f64::NAN,
            |opts| opts.tolerance = 1.0,
            |opts| opts.vddio = -3.3,
            |opts| opts.corner = "t t".to_string(),
        ];
        for (index, change) in cases.iter().enumerate() {
            let mut opts = base.clone();
            change(&mut opts);
            assert!(opts.validate().is_err(), "case {index}");
        }
        let mut opts = base.clone();
        opts.pad_netlist = PathBuf::from("/my build/tt.sp");
        assert!(deck_fields(&opts, "* models\n").is_err());
    }
}
