use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

use anyhow::{bail, Context, Result};
use serde::Serialize;
use thiserror::Error;

use crate::tool::{plain_path, run_tool};

pub const TOP: &str = "pad_top";
pub const PAD_CELL: &str = "sky130_fd_io__top_gpiov2";
pub const HD_PREFIX: &str = "sky130_fd_sc_hd__";

const TIMEOUT: Duration = Duration::from_secs(120);

// ABC printed these on each run of pad_top with the kit hd library under Yosys 0.69. They name
// neither our view nor our design, so only these exact lines pass; any other warning fails.
const ABC_NOTICES: [&str; 2] = [
    "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
    "ABC: Warning: Detected 9 multi-output cells (for example, \"sky130_fd_sc_hd__fa_1\").",
];

const STAT_BEGIN: &str = "ARK_STAT_BEGIN";
const STAT_END: &str = "ARK_STAT_END";
const MAP_DONE: &str = "ARK_MAP_DONE";

// RESULTS

#[derive(Clone, Debug, PartialEq, Error)]
pub enum MapError {
    #[error("yosys failed: {0}")]
    Failed(String),
    #[error("yosys printed an error: '{0}'")]
    ErrorLine(String),
    #[error("yosys warned about the pad view: '{0}'")]
    PadViewWarning(String),
    #[error("yosys printed a warning that is not a known ABC notice: '{0}'")]
    Warning(String),
    #[error("the script did not reach its end ({MAP_DONE} is missing or repeated)")]
    Unfinished,
    #[error("the log holds no single stat section between {STAT_BEGIN} and {STAT_END}")]
    NoStat,
    #[error("stat line does not parse: '{0}'")]
    Unparsed(String),
    #[error("stat does not report module {TOP} alone: {0:?}")]
    Modules(Vec<String>),
    #[error("stat counts {listed} cells by type against {total} in all")]
    CountMismatch { listed: u64, total: u64 },
    #[error("cells left unmapped: {0:?}")]
    Unmapped(Vec<String>),
    #[error("stat counts the pad cell {PAD_CELL} {0} times, not once")]
    PadCount(u64),
    #[error("cell types from neither library: {0:?}")]
    Foreign(Vec<String>),
    #[error("stat has no Liberty area for {0}")]
    UnknownArea(String),
    #[error("no {HD_PREFIX}* cell is counted")]
    NoHdCell,
    #[error("stat prints no chip area for module {TOP}")]
    NoChipArea,
    #[error("chip area {0} is not a positive number")]
    BadChipArea(f64),
    #[error("chip area {chip} is not the sum {sum} of the areas by cell type")]
    AreaSum { chip: f64, sum: f64 },
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct MapReport {
    pub cells: BTreeMap<String, u64>, // cell type to count
    pub hd_cells: u64,
    pub chip_area: f64, // Liberty area unit, um^2 in both files
    pub pad_area: f64,  // as stat gives it for the one pad
    pub abc_notices: Vec<String>,
}

impl fmt::Display for MapReport {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        writeln!(f, "yosys map of {TOP}: chip area {:.3}, {} hd cells", self.chip_area, self.hd_cells)?;
        for (cell, count) in &self.cells {
            writeln!(f, "{count:>6}  {cell}")?;
        }
        for notice in &self.abc_notices {
            writeln!(f, "known notice: {notice}")?;
        }
        Ok(())
    }
}

// JUDGE

fn is_header(line: &str) -> bool {
    line.starts_with("=== ") && line.ends_with(" ===")
}

fn is_count(word: &str) -> bool {
    !word.is_empty() && word.bytes().all(|byte| byte.is_ascii_digit())
}

fn is_area(word: &str) -> bool {
    word == "-" || word.parse::<f64>().is_ok_and(|area| area.is_finite() && area >= 0.0)
}

struct StatRow {
    cell: String,
    count: u64,
    area: Option<f64>, // of all cells of the type
}

/// Reads the cell table and chip area of the one stat section.
fn read_stat(section: &[&str]) -> std::result::Result<(Vec<StatRow>, Option<f64>), MapError> {
    let unparsed = |line: &str| MapError::Unparsed(line.to_string());
    let modules: Vec<String> = section.iter().filter(|line| is_header(line)).map(|line| line.to_string()).collect();
    if modules != [format!("=== {TOP} ===")] {
        return Err(MapError::Modules(modules));
    }

    let mut total = None;
    let mut rows = Vec::new();
    let mut in_table = false;
    let mut chip_area = None;
    let area_prefix = format!("Chip area for module '\\{TOP}':");
    for line in section {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            in_table = false;
            continue;
        }
        if is_header(line) || line.starts_with('+') || line.starts_with('|') {
            continue;
        }
        if line.starts_with("Area for cell type ") {
            let cell = line.trim_start_matches("Area for cell type ").trim_end_matches(" is unknown!");
            return Err(MapError::UnknownArea(cell.trim_start_matches('\\').to_string()));
        }
        if let Some(value) = line.strip_prefix(&area_prefix) {
            let area: f64 = value.trim().parse().map_err(|_| unparsed(line))?;
            if chip_area.replace(area).is_some() {
                return Err(unparsed(line));
            }
            continue;
        }
        if line.starts_with("of which used for sequential elements:") {
            continue;
        }
        if words.len() >= 2 && words[0].ends_with('.') && is_count(words[0].trim_end_matches('.')) {
            continue; // section title such as "11. Printing statistics."
        }
        match words.as_slice() {
            [count, area, "cells"] if is_count(count) && is_area(area) => {
                if total.replace(count.parse::<u64>().map_err(|_| unparsed(line))?).is_some() {
                    return Err(unparsed(line));
                }
                in_table = true;
            }
            [count, area, cell] if in_table && is_count(count) && is_area(area) => {
                let count: u64 = count.parse().map_err(|_| unparsed(line))?;
                if count == 0 || rows.iter().any(|row: &StatRow| row.cell == *cell) {
                    return Err(unparsed(line));
                }
                rows.push(StatRow { cell: cell.to_string(), count, area: area.parse().ok() });
            }
            [count, "-", ..] if !in_table && is_count(count) => {} // wires and ports
            _ => return Err(unparsed(line)),
        }
    }

    let Some(total) = total else {
        return Err(MapError::Unparsed("no cells line".to_string()));
    };
    let listed = rows.iter().map(|row| row.count).sum();
    if listed != total {
        return Err(MapError::CountMismatch { listed, total });
    }
    Ok((rows, chip_area))
}

/// Judges the stdout and stderr of scripts/yosys/pad_map.tcl. `pad_lib` is the view
/// given to the script, so that any warning naming it fails.
pub fn judge(log: &str, exit_ok: bool, pad_lib: &Path) -> Result<MapReport> {
    let lines: Vec<&str> = log.lines().map(str::trim).collect();

    // ERRORS
    let errors: Vec<&str> = lines.iter().copied().filter(|line| line.contains("ERROR")).collect();
    if !exit_ok {
        let shown = if errors.is_empty() { lines[lines.len().saturating_sub(5)..].to_vec() } else { errors };
        return Err(MapError::Failed(shown.join(" | ")).into());
    }
    if let Some(line) = errors.first() {
        return Err(MapError::ErrorLine(line.to_string()).into());
    }

    // WARNINGS
    let view_path = pad_lib.display().to_string();
    let view_name = pad_lib.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or(view_path.clone());
    let mut abc_notices = Vec::new();
    for line in &lines {
        if !line.to_ascii_lowercase().contains("warning") {
            continue;
        }
        if line.contains(&view_path) || line.contains(&view_name) || line.contains(PAD_CELL) {
            return Err(MapError::PadViewWarning(line.to_string()).into());
        }
        if !ABC_NOTICES.contains(line) {
            return Err(MapError::Warning(line.to_string()).into());
        }
        if !abc_notices.iter().any(|notice| notice == line) {
            abc_notices.push(line.to_string());
        }
    }

    // STAT
    if lines.iter().filter(|line| **line == MAP_DONE).count() != 1 {
        return Err(MapError::Unfinished.into());
    }
    let begins: Vec<usize> =
        lines.iter().enumerate().filter(|(_, line)| **line == STAT_BEGIN).map(|(at, _)| at).collect();
    let ends: Vec<usize> = lines.iter().enumerate().filter(|(_, line)| **line == STAT_END).map(|(at, _)| at).collect();
    let (&[begin], &[end]) = (begins.as_slice(), ends.as_slice()) else {
        return Err(MapError::NoStat.into());
    };
    if end <= begin + 1 {
        return Err(MapError::NoStat.into());
    }
    let (rows, chip_area) = read_stat(&lines[begin + 1..end])?;

    // CELLS
    let unmapped: Vec<String> =
        rows.iter().filter(|row| row.cell.starts_with('$')).map(|row| row.cell.clone()).collect();
    if !unmapped.is_empty() {
        return Err(MapError::Unmapped(unmapped).into());
    }
    let pads = rows.iter().filter(|row| row.cell == PAD_CELL).map(|row| row.count).sum();
    if pads != 1 {
        return Err(MapError::PadCount(pads).into());
    }
    let foreign: Vec<String> = rows
        .iter()
        .filter(|row| row.cell != PAD_CELL && !row.cell.starts_with(HD_PREFIX))
        .map(|row| row.cell.clone())
        .collect();
    if !foreign.is_empty() {
        return Err(MapError::Foreign(foreign).into());
    }
    if let Some(row) = rows.iter().find(|row| row.area.is_none()) {
        return Err(MapError::UnknownArea(row.cell.clone()).into());
    }
    let hd_cells = rows.iter().filter(|row| row.cell.starts_with(HD_PREFIX)).map(|row| row.count).sum();
    if hd_cells == 0 {
        return Err(MapError::NoHdCell.into());
    }

    // AREA
    let chip_area = chip_area.ok_or(MapError::NoChipArea)?;
    if !chip_area.is_finite() || chip_area <= 0.0 {
        return Err(MapError::BadChipArea(chip_area).into());
    }

    // stat prints areas by type to 3 decimals and the chip area to 6
    let sum: f64 = rows.iter().filter_map(|row| row.area).sum();
    if (chip_area - sum).abs() > 0.0005 * rows.len() as f64 {
        return Err(MapError::AreaSum { chip: chip_area, sum }.into());
    }
    let pad_area = rows.iter().find(|row| row.cell == PAD_CELL).and_then(|row| row.area).expect("pad row checked");

    let cells = rows.into_iter().map(|row| (row.cell, row.count)).collect();
    Ok(MapReport { cells, hd_cells, chip_area, pad_area, abc_notices })
}

// RUN

/// The kit's typical hd Liberty, read where it lies.
pub fn hd_liberty(pdk_root: &Path) -> PathBuf {
    pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

/// Runs `yosys` (a program on PATH or a path) on the script in `work`, with its
/// output in `yosys.stdout` and `yosys.stderr` there, and judges the log.
pub fn run_map(
    yosys: &Path,
    script: &Path,
    pad_lib: &Path,
    hd_lib: &Path,
    verilog: &Path,
    work: &Path,
) -> Result<MapReport> {
    let script = plain_path(script, "yosys script")?;
    let pad_lib = plain_path(pad_lib, "pad view")?;
    let hd_lib = plain_path(hd_lib, "hd Liberty")?;
    let verilog = plain_path(verilog, "Verilog")?;
    fs::create_dir_all(work).with_context(|| format!("creating work folder {}", work.display()))?;

    // ABC can hang when TMPDIR is a long path, so its temporary folders go to /tmp.
    let mut command = Command::new(yosys);
    command
        .arg("-c")
        .arg(&script)
        .env("TMPDIR", "/tmp")
        .env("ARK_HD_LIB", &hd_lib)
        .env("ARK_PAD_LIB", &pad_lib)
        .env("ARK_VERILOG", &verilog)
        .env("ARK_TOP", TOP);
    let run = run_tool(command, work, "yosys", TIMEOUT).context("yosys map; is Yosys installed?")?;
    let status = run.status;
    let (stdout, stderr) = (run.stdout, run.stderr);

    let report = judge(&format!("{stdout}\n{stderr}"), status.success(), Path::new(&pad_lib))
        .with_context(|| format!("yosys map, exit {status}, log in {}", work.display()))?;
    check_pad_area(&report, Path::new(&pad_lib))?;
    Ok(report)
}

/// The pad's area in stat must be the view's own `area`, read by our reader.
pub fn check_pad_area(report: &MapReport, pad_lib: &Path) -> Result<()> {
    let library = liberty::parse_file(pad_lib)?;
    let cell = library
        .group("cell", PAD_CELL)
        .with_context(|| format!("{} has no cell {}", pad_lib.display(), PAD_CELL))?;
    let area = cell
        .simple("area")
        .and_then(|value| value.as_f64())
        .with_context(|| format!("cell {} in {} has no numeric area", PAD_CELL, pad_lib.display()))?;
    if (report.pad_area - area).abs() > 0.0005 {
        bail!("yosys gives the pad an area of {}, the view {}", report.pad_area, area);
    }
    Ok(())
}

/// `run_map` with the `yosys` found on PATH.
pub fn map_pad(script: &Path, pad_lib: &Path, hd_lib: &Path, verilog: &Path, work: &Path) -> Result<MapReport> {
    run_map(Path::new("yosys"), script, pad_lib, hd_lib, verilog, work)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VIEW: &str = "/repo/build/views/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib";

    const CLEAN: &str = r#"
2. Executing Liberty frontend: /repo/build/views/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib
Imported 1 cell types from liberty file.
    unmapped dff/dlatch cell: $_DFFSR_NPP_
ABC: Warning: Detected 9 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
ARK_STAT_BEGIN

11. Printing statistics.

=== pad_top ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
       16        - wires
        7        - port bits
       10 1.51E+04 cells
        1    15000   sky130_fd_io__top_gpiov2
        2   15.014   sky130_fd_sc_hd__a21o_1
        1    3.754   sky130_fd_sc_hd__clkinv_1
        3   75.072   sky130_fd_sc_hd__dfrtp_1
        1   26.275   sky130_fd_sc_hd__dfstp_1
        2   17.517   sky130_fd_sc_hd__xor2_1

   Chip area for module '\pad_top': 15137.632000
     of which used for sequential elements: 101.347200 (0.67%)

ARK_STAT_END
ARK_MAP_DONE
"#;

    fn run(log: &str) -> Result<MapReport> {
        judge(log, true, Path::new(VIEW))
    }

    fn refused(log: &str) -> MapError {
        let error = run(log).expect_err("the log should fail");
        error.downcast_ref::<MapError>().cloned().unwrap_or_else(|| panic!("not a map error: {error:#}"))
    }

    #[test]
    fn clean_log_passes() {
        let report = run(CLEAN).unwrap();
        assert_eq!(report.cells[PAD_CELL], 1);
        assert_eq!(report.cells["sky130_fd_sc_hd__dfrtp_1"], 3);
        assert_eq!(report.hd_cells, 9);
        assert_eq!(report.chip_area, 15137.632);
        assert_eq!(report.abc_notices.len(), 2);
    }

    // TOOL

    #[test]
    fn chip_area_is_the_sum_of_the_rows() {
        assert_eq!(run(CLEAN).unwrap().pad_area, 15000.0);
        let high = CLEAN.replace("15137.632000", "15137.640000");
        assert!(matches!(refused(&high), MapError::AreaSum { .. }));
        let low = CLEAN.replace("15137.632000", "15137.624000");
        assert!(matches!(refused(&low), MapError::AreaSum { .. }));
        let inside = CLEAN.replace("15137.632000", "15137.634000");
        assert!(run(&inside).is_ok());
    }

    #[test]
    fn pad_area_must_be_the_views() {
        let view = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib");
        let report = run(CLEAN).unwrap();
        assert!(check_pad_area(&report, &view).is_ok());
        let doubled = MapReport { pad_area: 30000.0, ..report.clone() };
        assert!(check_pad_area(&doubled, &view).is_err());
        let halved = MapReport { pad_area: 7500.0, ..report };
        assert!(check_pad_area(&halved, &view).is_err());
        assert!(check_pad_area(&run(CLEAN).unwrap(), Path::new("/nonexistent/view.lib")).is_err());
    }

    #[test]
    fn failed_exit_fails() {
        let error = judge(CLEAN, false, Path::new(VIEW)).unwrap_err();
        assert!(matches!(error.downcast_ref(), Some(MapError::Failed(_))), "{error:#}");
        let error = judge("", false, Path::new(VIEW)).unwrap_err();
        assert!(matches!(error.downcast_ref(), Some(MapError::Failed(_))), "{error:#}");
    }

    #[test]
    fn error_line_fails() {
        let log = CLEAN.replace(
            "Imported 1 cell types",
            "ERROR: Module `\\sky130_fd_io__top_gpiov2' referenced in module `\\pad_top' in cell `\\pad' is not part of the design.\nImported 1 cell types",
        );
        assert!(matches!(refused(&log), MapError::ErrorLine(_)));
        assert!(matches!(refused(&format!("{CLEAN}ARK_ERROR ARK_PAD_LIB is not set\n")), MapError::ErrorLine(_)));
    }

    // WARNINGS

    #[test]
    fn warning_on_the_view_fails() {
        for line in [
            format!("Warning: {VIEW} line 40: unknown attribute"),
            "Warning: sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib: pin has no direction".to_string(),
            "Warning: Ignoring boxed module sky130_fd_io__top_gpiov2.".to_string(),
        ] {
            let log = CLEAN.replace("ARK_STAT_BEGIN", &format!("{line}\nARK_STAT_BEGIN"));
            assert!(matches!(refused(&log), MapError::PadViewWarning(_)), "{line}");
        }
    }

    #[test]
    fn unknown_warning_fails() {
        for line in [
            "Warning: Wire pad_top.\\SAMPLE is used but has no driver.",
            "ABC: Warning: Detected 10 multi-output cells (for example, \"sky130_fd_sc_hd__fa_1\").",
        ] {
            let log = CLEAN.replace("ARK_STAT_BEGIN", &format!("{line}\nARK_STAT_BEGIN"));
            assert!(matches!(refused(&log), MapError::Warning(_)), "{line}");
        }
    }

    // STAT SECTION

    #[test]
    fn missing_stat_fails() {
        let (head, _) = CLEAN.split_once("ARK_STAT_BEGIN").unwrap();
        assert_eq!(refused(&format!("{head}ARK_MAP_DONE\n")), MapError::NoStat);
        assert_eq!(refused(&CLEAN.replace("ARK_STAT_END\n", "")), MapError::NoStat);
        assert_eq!(refused(&CLEAN.replace("ARK_MAP_DONE\n", "")), MapError::Unfinished);
        assert_eq!(refused(""), MapError::Unfinished);
    }

    #[test]
    fn garbled_stat_fails() {
        for (from, to) in [
            ("    15000   sky130_fd_io__top_gpiov2", "    15000   sky130_fd_io__top_gpiov2 x"),
            ("3   75.072", "3   75,072"),
            ("10 1.51E+04 cells", "ten 1.51E+04 cells"),
            ("16        - wires", "16 wires?"),
        ] {
            assert!(matches!(refused(&CLEAN.replace(from, to)), MapError::Unparsed(_)), "{to}");
        }
        let error = refused(&CLEAN.replace("10 1.51E+04 cells", "11 1.51E+04 cells"));
        assert_eq!(error, MapError::CountMismatch { listed: 10, total: 11 });
        let error = refused(&CLEAN.replace("=== pad_top ===", "=== path_top ==="));
        assert!(matches!(error, MapError::Modules(_)));
    }

    // CELLS

    #[test]
    fn leftover_internal_cell_fails() {
        let log = CLEAN
            .replace("10 1.51E+04 cells", "11 1.51E+04 cells")
            .replace("        1    15000", "        1        -   $_AND_\n        1    15000");
        assert_eq!(refused(&log), MapError::Unmapped(vec!["$_AND_".to_string()]));
    }

    #[test]
    fn pad_count_other_than_one_fails() {
        let missing = CLEAN
            .replace("10 1.51E+04 cells", "9  137.632 cells")
            .replace("        1    15000   sky130_fd_io__top_gpiov2\n", "");
        assert_eq!(refused(&missing), MapError::PadCount(0));
        let twice = CLEAN
            .replace("10 1.51E+04 cells", "11 3.01E+04 cells")
            .replace("        1    15000   sky130_fd_io", "        2    30000   sky130_fd_io");
        assert_eq!(refused(&twice), MapError::PadCount(2));
    }

    #[test]
    fn no_hd_cell_fails() {
        let (head, tail) = CLEAN.split_once("        2   15.014").unwrap();
        let (_, tail) = tail.split_once("\n\n").unwrap();
        let log = format!("{head}\n\n{tail}").replace("10 1.51E+04 cells", "1    15000 cells");
        assert_eq!(refused(&log), MapError::NoHdCell);
    }

    #[test]
    fn foreign_cell_fails() {
        let log = CLEAN
            .replace("10 1.51E+04 cells", "11 1.51E+04 cells")
            .replace("        1    3.754", "        1    1.000   spare_inverter\n        1    3.754");
        assert_eq!(refused(&log), MapError::Foreign(vec!["spare_inverter".to_string()]));
    }

    #[test]
    fn unknown_area_fails() {
        let log = CLEAN.replace("    15000   sky130_fd_io", "        -   sky130_fd_io");
        assert_eq!(refused(&log), MapError::UnknownArea(PAD_CELL.to_string()));
        let log = CLEAN
            .replace("   Chip area", "   Area for cell type \\sky130_fd_io__top_gpiov2 is unknown!\n\n   Chip area");
        assert_eq!(refused(&log), MapError::UnknownArea(PAD_CELL.to_string()));
    }

    // AREA

    #[test]
    fn missing_or_garbled_chip_area_fails() {
        let log = CLEAN.replace("   Chip area for module '\\pad_top': 15137.632000\n", "");
        assert_eq!(refused(&log), MapError::NoChipArea);
        let log = CLEAN.replace("15137.632000", "0.000000");
        assert_eq!(refused(&log), MapError::BadChipArea(0.0));
        let log = CLEAN.replace("15137.632000", "15137.6x");
        assert!(matches!(refused(&log), MapError::Unparsed(_)));
    }
}
