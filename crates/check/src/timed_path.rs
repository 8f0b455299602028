use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

use anyhow::{bail, Context, Result};

use crate::tool::run_tool;
use serde::Serialize;
use thiserror::Error;

pub const TOLERANCE: f64 = 0.10;

// Liberty thresholds of both libraries, as fractions of the supply
const DELAY_THRESHOLD: f64 = 0.5;
const SLEW_LOWER: f64 = 0.2;
const SLEW_UPPER: f64 = 0.8;

// Stimulus timing in ns. The pad must settle within the high time before the falling edge.
const EDGE_NS: f64 = 10.0;
const HIGH_NS: f64 = 45.0;
const STOP_NS: f64 = 100.0;
const STEP_NS: f64 = 0.1;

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
        Ok(())
    }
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
    #[error("{tool} printed no {edge} delay")]
    Missing { tool: Tool, edge: Edge },
    #[error("{tool} printed the {edge} delay twice")]
    Repeated { tool: Tool, edge: Edge },
    #[error("{tool} printed a line that does not parse: '{line}'")]
    Unparsed { tool: Tool, line: String },
    #[error("{tool} {edge} delay {value} is not a positive number")]
    NotPositive { tool: Tool, edge: Edge, value: f64 },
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

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct EdgeResult {
    pub edge: Edge,
    pub sta_ns: f64,
    pub spice_ns: f64,
    pub relative_error: f64, // (STA - SPICE) / SPICE
    pub passed: bool,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct TimedPathReport {
    pub tolerance: f64,
    pub edges: Vec<EdgeResult>,
}

impl TimedPathReport {
    pub fn passed(&self) -> bool {
        !self.edges.is_empty() && self.edges.iter().all(|edge| edge.passed)
    }

    /// Err naming every edge that misses the tolerance.
    pub fn require_pass(&self) -> Result<()> {
        if self.edges.is_empty() {
            bail!("timed path report holds no edge");
        }
        let misses: Vec<String> = self
            .edges
            .iter()
            .filter(|edge| !edge.passed)
            .map(|edge| {
                format!(
                    "{} STA {:.4} ns against SPICE {:.4} ns ({:+.2} %)",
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
        writeln!(f, "timed path A to PAD, limit {} %", 100.0 * self.tolerance)?;
        writeln!(f, "edge  sta_ns    spice_ns  error")?;
        for edge in &self.edges {
            writeln!(
                f,
                "{:<5} {:<9.4} {:<9.4} {:+.2} % {}",
                edge.edge,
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

fn store(
    slots: &mut [Option<f64>; 2],
    tool: Tool,
    edge: Edge,
    value: f64,
) -> std::result::Result<(), TimedPathError> {
    if !value.is_finite() || value <= 0.0 {
        return Err(TimedPathError::NotPositive { tool, edge, value });
    }
    let slot = &mut slots[edge as usize];
    if slot.is_some() {
        return Err(TimedPathError::Repeated { tool, edge });
    }
    *slot = Some(value);
    Ok(())
}

fn collect(slots: [Option<f64>; 2], tool: Tool) -> std::result::Result<EdgeDelays, TimedPathError> {
    let value = |edge: Edge| slots[edge as usize].ok_or(TimedPathError::Missing { tool, edge });
    Ok(EdgeDelays { rise_ns: value(Edge::Rise)?, fall_ns: value(Edge::Fall)? })
}

fn edge_named(word: &str) -> Option<Edge> {
    Edge::BOTH.into_iter().find(|edge| edge.word() == word)
}

/// Reads `ARK_PATH <edge> <ns>` lines of timed_path.tcl. Every other line that
/// starts with `ARK_` must be `ARK_NO_PATH <edge>` (a failure) or is unparsed.
pub fn parse_sta_output(text: &str) -> std::result::Result<EdgeDelays, TimedPathError> {
    let tool = Tool::Sta;
    let mut slots = [None, None];
    let mut no_path = None;
    for line in text.lines().map(str::trim) {
        if !line.starts_with("ARK_") {
            continue;
        }
        let unparsed = || TimedPathError::Unparsed { tool, line: line.to_string() };
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["ARK_PATH", edge, value] => {
                let edge = edge_named(edge).ok_or_else(unparsed)?;
                let value: f64 = value.parse().map_err(|_| unparsed())?;
                store(&mut slots, tool, edge, value)?;
            }
            ["ARK_NO_PATH", edge] => {
                let edge = edge_named(edge).ok_or_else(unparsed)?;
                no_path.get_or_insert(edge);
            }
            ["ARK_ERROR", ..] => {
                return Err(TimedPathError::Script(line["ARK_ERROR".len()..].trim().to_string()));
            }
            _ => return Err(unparsed()),
        }
    }
    if let Some(edge) = no_path {
        return Err(TimedPathError::NoPath(edge));
    }
    collect(slots, tool)
}

/// Reads the deck's `path_rise = <s>` and `path_fall = <s>` lines into ns.
/// Any other line that starts with either name is unparsed.
pub fn parse_spice_output(text: &str) -> std::result::Result<EdgeDelays, TimedPathError> {
    let tool = Tool::Ngspice;
    let mut slots = [None, None];
    for line in text.lines().map(str::trim) {
        let Some(edge) = Edge::BOTH
            .into_iter()
            .find(|edge| line.starts_with(&format!("path_{}", edge.word())))
        else {
            continue;
        };
        let unparsed = || TimedPathError::Unparsed { tool, line: line.to_string() };
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, "=", value] = words.as_slice() else {
            return Err(unparsed());
        };
        if *name != format!("path_{}", edge.word()) {
            return Err(unparsed());
        }
        let seconds: f64 = value.parse().map_err(|_| unparsed())?;
        store(&mut slots, tool, edge, seconds * 1e9)?;
    }
    collect(slots, tool)
}

/// Judges each edge: |STA - SPICE| / SPICE must not exceed `tolerance`.
pub fn compare(sta: &EdgeDelays, spice: &EdgeDelays, tolerance: f64) -> TimedPathReport {
    let edges = Edge::BOTH
        .into_iter()
        .map(|edge| {
            let sta_ns = sta.get(edge);
            let spice_ns = spice.get(edge);
            let relative_error = (sta_ns - spice_ns) / spice_ns;
            EdgeResult {
                edge,
                sta_ns,
                spice_ns,
                relative_error,
                passed: relative_error.is_finite() && relative_error.abs() <= tolerance,
            }
        })
        .collect();
    TimedPathReport { tolerance, edges }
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

/// Field values of templates/timed_path.sp; input paths must already be absolute.
pub fn deck_fields(opts: &TimedPathOptions) -> Result<BTreeMap<String, String>> {
    let ramp = ramp_ns(opts.transition_ns);
    let fall_start = EDGE_NS + ramp + HIGH_NS;
    let values = [
        ("models", plain_path(&opts.models)?),
        ("corner", opts.corner.clone()),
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
        ("tstep", seconds(STEP_NS)),
        ("tstop", seconds(STOP_NS)),
        ("in_threshold", (DELAY_THRESHOLD * opts.vccd).to_string()),
        ("out_threshold", (DELAY_THRESHOLD * opts.vddio).to_string()),
        ("rise_after", seconds(EDGE_NS / 2.0)),
        ("fall_after", seconds(fall_start - EDGE_NS / 2.0)),
    ];
    Ok(values.into_iter().map(|(name, value)| (name.to_string(), value)).collect())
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

fn sta_step(opts: &TimedPathOptions) -> Result<EdgeDelays> {
    let libraries = [plain_path(&opts.cell_liberty)?, plain_path(&opts.pad_liberty)?].join(" ");
    let mut command = Command::new(&opts.sta);
    command
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&opts.script)
        .env("ARK_LIBERTY", libraries)
        .env("ARK_VERILOG", plain_path(&opts.verilog)?)
        .env("ARK_TOP", &opts.top)
        .env("ARK_TRANSITION", opts.transition_ns.to_string())
        .env("ARK_LOAD", opts.load_pf.to_string());
    let run = run_tool(command, &opts.work_dir, "sta", opts.sta_timeout)?;

    // A missing path exits 2, so its own error goes ahead of the exit status.
    let parsed = parse_sta_output(&format!("{}\n{}", run.stdout, run.stderr));
    match parsed {
        Err(error @ (TimedPathError::NoPath(_) | TimedPathError::Script(_))) => Err(error.into()),
        _ if !run.status.success() => bail!("OpenSTA exited with {}:\n{}", run.status, run.tail()),
        parsed => Ok(parsed?),
    }
}

fn spice_step(opts: &TimedPathOptions) -> Result<EdgeDelays> {
    let template = fs::read_to_string(&opts.template)
        .with_context(|| format!("reading {}", opts.template.display()))?;
    let deck = spice::deck::fill(&template, &deck_fields(opts)?)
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
    Ok(parse_spice_output(&run.stdout)?)
}

/// OpenSTA's delay from A to PAD alone, each edge in ns.
pub fn run_sta(opts: &TimedPathOptions) -> Result<EdgeDelays> {
    sta_step(&resolved(opts)?)
}

/// Runs OpenSTA, then ngspice, in `opts.work_dir`. A tool failure, a missing path or
/// an unparsed result is an Err; a miss of the tolerance shows in the report.
pub fn run_timed_path(opts: &TimedPathOptions) -> Result<TimedPathReport> {
    let opts = resolved(opts)?;
    let sta = sta_step(&opts)?;
    let spice = spice_step(&opts)?;
    Ok(compare(&sta, &spice, opts.tolerance))
}

/// The CI gate: the full run, with a miss of either edge as an Err.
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
                                 4.6849   data arrival time
ARK_PATH rise 4.684902
ARK_PATH fall 4.936683
";

    const SPICE_NORMAL: &str = "\
delay_rise          =  3.345785e-09 targ=  1.342912e-08 trig=  1.008333e-08
delay_fall          =  3.602009e-09 targ=  5.885201e-08 trig=  5.525000e-08
path_rise = 3.345785e-09
path_fall = 3.602009e-09
";

    fn delays(rise_ns: f64, fall_ns: f64) -> EdgeDelays {
        EdgeDelays { rise_ns, fall_ns }
    }

    #[test]
    fn sta_normal_report() {
        assert_eq!(parse_sta_output(STA_NORMAL).unwrap(), delays(4.684902, 4.936683));
    }

    #[test]
    fn sta_missing_edge_fails() {
        let text = STA_NORMAL.replace("ARK_PATH fall 4.936683\n", "");
        let error = parse_sta_output(&text).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Sta, edge: Edge::Fall });
        let text = STA_NORMAL.replace("ARK_PATH rise 4.684902\n", "");
        let error = parse_sta_output(&text).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Sta, edge: Edge::Rise });
    }

    #[test]
    fn sta_no_path_fails() {
        let error = parse_sta_output("ARK_NO_PATH rise\nARK_NO_PATH fall\n").unwrap_err();
        assert_eq!(error, TimedPathError::NoPath(Edge::Rise));
        let error = parse_sta_output("ARK_PATH rise 4.68\nARK_NO_PATH fall\n").unwrap_err();
        assert_eq!(error, TimedPathError::NoPath(Edge::Fall));
        assert!(parse_sta_output("").is_err());
    }

    #[test]
    fn sta_garbled_number_fails() {
        for line in ["ARK_PATH rise 4.68x", "ARK_PATH rise", "ARK_PATH rise 4.68 ns", "ARK_PATH up 4.68", "ARK_PATHS rise 4.68"] {
            let text = STA_NORMAL.replace("ARK_PATH rise 4.684902", line);
            let error = parse_sta_output(&text).unwrap_err();
            assert_eq!(error, TimedPathError::Unparsed { tool: Tool::Sta, line: line.to_string() }, "{line}");
        }
    }

    #[test]
    fn sta_zero_negative_and_nan_fail() {
        for value in ["0.000000", "-1.2", "NaN", "inf"] {
            let text = STA_NORMAL.replace("4.936683", value);
            let error = parse_sta_output(&text).unwrap_err();
            assert!(matches!(error, TimedPathError::NotPositive { edge: Edge::Fall, .. }), "{value}: {error}");
        }
    }

    #[test]
    fn sta_repeated_edge_and_script_error_fail() {
        let text = format!("{STA_NORMAL}ARK_PATH rise 4.7\n");
        let error = parse_sta_output(&text).unwrap_err();
        assert_eq!(error, TimedPathError::Repeated { tool: Tool::Sta, edge: Edge::Rise });
        let text = format!("{STA_NORMAL}ARK_ERROR Error: cannot read file /nokit.lib.\n");
        let error = parse_sta_output(&text).unwrap_err();
        assert_eq!(error, TimedPathError::Script("Error: cannot read file /nokit.lib.".to_string()));
    }

    #[test]
    fn spice_normal_report() {
        let parsed = parse_spice_output(SPICE_NORMAL).unwrap();
        assert!((parsed.rise_ns - 3.345785).abs() <= 1e-9 * 3.345785);
        assert!((parsed.fall_ns - 3.602009).abs() <= 1e-9 * 3.602009);
    }

    #[test]
    fn spice_missing_edge_fails() {
        let text = SPICE_NORMAL.replace("path_rise = 3.345785e-09\n", "Error: no such vector delay_rise\n");
        let error = parse_spice_output(&text).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Ngspice, edge: Edge::Rise });
        let text = SPICE_NORMAL.replace("path_fall = 3.602009e-09\n", "");
        let error = parse_spice_output(&text).unwrap_err();
        assert_eq!(error, TimedPathError::Missing { tool: Tool::Ngspice, edge: Edge::Fall });
    }

    #[test]
    fn spice_garbled_number_fails() {
        for line in ["path_fall = 3.6e-09x", "path_fall = ", "path_fall=3.6e-09", "path_fall = 3.6e-09 s", "path_fallen = 3.6e-09"] {
            let text = SPICE_NORMAL.replace("path_fall = 3.602009e-09", line);
            let error = parse_spice_output(&text).unwrap_err();
            assert_eq!(error, TimedPathError::Unparsed { tool: Tool::Ngspice, line: line.trim().to_string() }, "{line}");
        }
    }

    #[test]
    fn spice_repeated_and_negative_fail() {
        let text = format!("{SPICE_NORMAL}path_fall = 3.7e-09\n");
        let error = parse_spice_output(&text).unwrap_err();
        assert_eq!(error, TimedPathError::Repeated { tool: Tool::Ngspice, edge: Edge::Fall });
        let text = SPICE_NORMAL.replace("path_rise = 3.345785e-09", "path_rise = -1.2e-10");
        let error = parse_spice_output(&text).unwrap_err();
        assert!(matches!(error, TimedPathError::NotPositive { edge: Edge::Rise, .. }), "{error}");
    }

    #[test]
    fn error_just_past_limit_fails_and_just_under_passes() {
        let spice = delays(2.0, 3.0);

        let report = compare(&delays(2.0 * 1.1001, 3.0 * 1.0999), &spice, TOLERANCE);
        assert!(!report.edges[0].passed);
        assert!(report.edges[1].passed);
        assert!(!report.passed());
        assert!(report.require_pass().is_err());

        let report = compare(&delays(2.0 * 0.8999, 3.0 * 0.9001), &spice, TOLERANCE);
        assert!(!report.edges[0].passed);
        assert!(report.edges[1].passed);
        assert!(!report.passed());

        let report = compare(&delays(2.0 * 1.0999, 3.0 * 1.1001), &spice, TOLERANCE);
        assert!(report.edges[0].passed);
        assert!(!report.edges[1].passed);
        assert!(!report.passed());

        let report = compare(&delays(2.0 * 1.0999, 3.0 * 0.9001), &spice, TOLERANCE);
        assert!(report.passed());
        assert!(report.require_pass().is_ok());
    }

    #[test]
    fn relative_error_against_spice() {
        let report = compare(&delays(4.684902, 4.936683), &delays(3.345785, 3.602009), TOLERANCE);
        let expected = (4.684902 - 3.345785) / 3.345785;
        assert!((report.edges[0].relative_error - expected).abs() <= 1e-9 * expected);
        assert_eq!(report.edges[0].edge, Edge::Rise);
        assert_eq!(report.edges[1].edge, Edge::Fall);
        assert!(!report.passed());
    }

    #[test]
    fn empty_report_fails() {
        let report = TimedPathReport { tolerance: TOLERANCE, edges: Vec::new() };
        assert!(!report.passed());
        assert!(report.require_pass().is_err());
    }

    #[test]
    fn deck_fields_follow_the_options() {
        let mut opts = TimedPathOptions::new(Path::new("/repo"), Path::new("/pdk"), Path::new("/work"));
        opts.transition_ns = 0.12;
        let fields = deck_fields(&opts).unwrap();
        let number = |name: &str| fields[name].parse::<f64>().unwrap();
        let close = |name: &str, expected: f64| {
            assert!((number(name) - expected).abs() <= 1e-9 * expected.abs(), "{name} = {}", fields[name]);
        };
        close("ramp", 0.2e-9);
        close("load", 10e-12);
        close("in_threshold", 0.9);
        close("out_threshold", 1.65);
        close("t_edge", 10e-9);
        close("rise_after", 5e-9);
        close("fall_after", (10.0 + 0.2 + 45.0 - 5.0) * 1e-9);
        assert_eq!(fields["models"], "/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
        assert_eq!(fields["pad_netlist"], "/repo/build/netlist/tt.sp");
    }

    #[test]
    fn template_takes_every_field() {
        let template = include_str!("../../../templates/timed_path.sp");
        let opts = TimedPathOptions::new(Path::new("/repo"), Path::new("/pdk"), Path::new("/work"));
        let deck = spice::deck::fill(template, &deck_fields(&opts).unwrap()).unwrap();
        assert!(!deck.contains('{') && !deck.contains('}'));
        assert!(deck.contains("CLOAD pad 0 1e-11"));
    }

    #[test]
    fn bad_options_fail() {
        let base = TimedPathOptions::new(Path::new("/repo"), Path::new("/pdk"), Path::new("/work"));
        assert!(base.validate().is_ok());
        let cases: [fn(&mut TimedPathOptions); 5] = [
            |opts| opts.load_pf = 0.0,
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
        assert!(deck_fields(&opts).is_err());
    }
}
