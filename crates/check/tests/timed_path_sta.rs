use std::path::{Path, PathBuf};

use check::timed_path::{run_sta, run_timed_path, Edge, TimedPathError, TimedPathOptions};

// SETUP

fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk_root() -> PathBuf {
    match std::env::var("PDK_ROOT") {
        Ok(root) => PathBuf::from(root),
        Err(_) => panic!("PDK_ROOT is not set"),
    }
}

/// The path on the kit's own pad view and netlist, in a fresh work folder.
fn kit_options(name: &str, top: &str) -> TimedPathOptions {
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("timed_path_{name}"));
    if work.exists() {
        std::fs::remove_dir_all(&work).unwrap();
    }
    let io = pdk_root().join("sky130A/libs.ref/sky130_fd_io");
    let mut opts = TimedPathOptions::new(&repo(), &pdk_root(), &work);
    opts.verilog = repo().join(format!("tests/cases/timed_path/{top}.v"));
    opts.top = top.to_string();
    opts.pad_liberty = io.join("lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
    opts.pad_netlist = io.join("spice/sky130_fd_io.spice");
    opts
}

fn no_path_edge(error: &anyhow::Error) -> Option<Edge> {
    match error.downcast_ref::<TimedPathError>() {
        Some(TimedPathError::NoPath(edge)) => Some(*edge),
        _ => None,
    }
}

// PATHS

#[test]
fn driven_pad_times_both_edges() {
    let delays = run_sta(&kit_options("driven", "path_top")).unwrap();
    assert!(delays.rise_ns > 0.0 && delays.fall_ns > 0.0, "{delays:?}");
    assert_ne!(delays.rise_ns, delays.fall_ns);
}

#[test]
fn undriven_pad_has_no_path() {
    let error = run_sta(&kit_options("undriven_sta", "path_top_undriven")).unwrap_err();
    assert_eq!(no_path_edge(&error), Some(Edge::Rise), "{error:#}");
}

#[test]
fn undriven_pad_stops_the_full_run_before_ngspice() {
    let opts = kit_options("undriven_full", "path_top_undriven");
    let error = run_timed_path(&opts).unwrap_err();
    assert_eq!(no_path_edge(&error), Some(Edge::Rise), "{error:#}");
    assert!(opts.work_dir.join("sta.stdout").exists());
    assert!(!opts.work_dir.join("ngspice.stdout").exists());
}

// FAILURES

#[test]
fn black_box_cell_fails() {
    let error = run_sta(&kit_options("nokit_cell", "path_top_nokit")).unwrap_err();
    assert!(no_path_edge(&error).is_none(), "{error:#}");
    assert!(format!("{error:#}").contains("has no Liberty cell"), "{error:#}");
}

#[test]
fn wrong_top_fails() {
    let mut opts = kit_options("wrong_top", "path_top");
    opts.top = "nokit".to_string();
    let error = run_sta(&opts).unwrap_err();
    assert!(no_path_edge(&error).is_none(), "{error:#}");
}

#[test]
fn missing_liberty_fails() {
    let mut opts = kit_options("missing_liberty", "path_top");
    opts.pad_liberty = pdk_root().join("nokit/libs.ref/sky130_fd_io/lib/pad.lib");
    let error = run_sta(&opts).unwrap_err();
    assert!(format!("{error:#}").contains("pad Liberty"), "{error:#}");
}

#[test]
fn missing_tool_fails() {
    let mut opts = kit_options("missing_tool", "path_top");
    opts.sta = PathBuf::from("/usr/local/bin/sta_nokit");
    assert!(run_sta(&opts).is_err());
}

#[test]
fn garbled_liberty_fails() {
    let mut opts = kit_options("garbled_liberty", "path_top");
    std::fs::create_dir_all(&opts.work_dir).unwrap();
    let garbled = opts.work_dir.join("garbled.lib");
    std::fs::write(&garbled, "library (garbled) {\n  cell (sky130_fd_io__top_gpiov2) {\n").unwrap();
    opts.pad_liberty = garbled;
    let error = run_sta(&opts).unwrap_err();
    assert!(no_path_edge(&error).is_none(), "{error:#}");
}

#[test]
fn garbled_verilog_fails() {
    let mut opts = kit_options("garbled_verilog", "path_top");
    std::fs::create_dir_all(&opts.work_dir).unwrap();
    let garbled = opts.work_dir.join("garbled.v");
    std::fs::write(&garbled, "module path_top (A, PAD);\n  input A\n  sky130_fd_sc_hd__buf_4 driver (.A(A), .X(\n").unwrap();
    opts.verilog = garbled;
    let error = run_sta(&opts).unwrap_err();
    assert!(no_path_edge(&error).is_none(), "{error:#}");
}

#[test]
fn time_out_fails() {
    let mut opts = kit_options("time_out", "path_top");
    opts.sta_timeout = std::time::Duration::ZERO;
    let error = run_sta(&opts).unwrap_err();
    assert!(format!("{error:#}").contains("timed out"), "{error:#}");
}
