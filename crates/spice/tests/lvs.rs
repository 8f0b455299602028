use std::path::{Path, PathBuf};

use spice::extract::{join_pieces, read_magic, reduce, reorder_ports, Join};
use spice::lvs::{netgen_match, MatchReport};
use spice::netlist::{flatten, FlatNetlist};

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/extract").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("reading {}", path.display()))
}

fn setup() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    Path::new(&root).join("sky130A/libs.tech/netgen/sky130A_setup.tcl")
}

fn schematic() -> FlatNetlist {
    flatten(&case("schematic.sp"), "pad").unwrap()
}

fn work(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ark_lvs_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

/// The layout as `extract` prepares it: pieces joined, kit port order, exact reductions.
fn prepared(name: &str, joins: &[Join]) -> anyhow::Result<FlatNetlist> {
    let mut layout = read_magic(&case(name), "pad")?.netlist;
    join_pieces(&mut layout, joins)?;
    reorder_ports(&mut layout, &schematic().ports)?;
    reduce(&mut layout)?;
    Ok(layout)
}

fn raw(name: &str) -> FlatNetlist {
    read_magic(&case(name), "pad").unwrap().netlist
}

fn matched(layout: &FlatNetlist, name: &str) -> MatchReport {
    let folder = work(name);
    let report = netgen_match(layout, &schematic(), &setup(), &folder).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
    report
}

#[test]
fn reduced_layout_matches() {
    let layout = prepared("layout.sp", &[]).unwrap();
    let report = matched(&layout, "clean");
    assert!(report.matched, "{:?}", report.findings);
}

#[test]
fn device_on_another_net_fails() {
    let layout = prepared("layout_moved.sp", &[]).unwrap();
    let report = matched(&layout, "moved");
    assert!(!report.matched);
}

#[test]
fn supply_piece_left_apart_fails() {
    let error = prepared("layout_piece.sp", &[]).unwrap_err();
    assert!(error.to_string().contains("VSS_uq1"), "{}", error);
    let report = matched(&raw("layout_piece.sp"), "piece");
    assert!(!report.matched);

    let joins = [Join { net: "VSS".into(), pieces: vec!["VSS_uq1".into()] }];
    let joined = prepared("layout_piece.sp", &joins).unwrap();
    let report = matched(&joined, "piece_joined");
    assert!(report.matched, "{:?}", report.findings);
}

#[test]
fn missing_port_fails() {
    let error = prepared("layout_no_port.sp", &[]).unwrap_err();
    assert!(error.to_string().contains("missing [\"Y\"]"), "{}", error);
    let report = matched(&raw("layout_no_port.sp"), "no_port");
    assert!(!report.matched);
}

#[test]
fn missing_setup_file_fails() {
    let layout = prepared("layout.sp", &[]).unwrap();
    assert!(netgen_match(&layout, &schematic(), Path::new("/nonexistent/setup.tcl"), &work("nosetup")).is_err());
}

#[test]
fn device_of_another_size_fails() {
    let layout = prepared("layout_size.sp", &[]).unwrap();
    let report = matched(&layout, "size");
    assert!(!report.matched);
}
