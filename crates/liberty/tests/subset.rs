use std::path::PathBuf;

use liberty::subset::{subset, ArcSpec, SubsetRequest};
use liberty::{first_difference, parse_checked, parse_file, write, Group};

const CELL: &str = "sky130_fd_io__top_gpiov2";
const WRAPPER: &str = "sky130_ef_io__gpiov2_pad";

fn case() -> Group {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/liberty/subset_pad.lib");
    parse_file(&path).unwrap_or_else(|error| panic!("{:#}", error))
}

fn view() -> Group {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib");
    parse_file(&path).unwrap_or_else(|error| panic!("{:#}", error))
}

fn request(cells: &[&str], pins: &[&str], arcs: &[&str]) -> SubsetRequest {
    SubsetRequest {
        cells: cells.iter().map(|name| name.to_string()).collect(),
        pins: pins.iter().map(|name| name.to_string()).collect(),
        arcs: arcs
            .iter()
            .map(|text| ArcSpec::parse(text).unwrap_or_else(|error| panic!("{:#}", error)))
            .collect(),
    }
}

fn kept(library: &Group, pins: &[&str], arcs: &[&str]) -> Group {
    let result = subset(library, &request(&[CELL], pins, arcs)).unwrap_or_else(|error| panic!("{:#}", error));
    parse_checked(&write(&result), "subset.lib").unwrap_or_else(|error| panic!("{}", error))
}

fn refused(library: &Group, cells: &[&str], pins: &[&str], arcs: &[&str]) -> String {
    let error = subset(library, &request(cells, pins, arcs)).expect_err("subset must be refused");
    format!("{:#}", error)
}

fn cell(library: &Group) -> &Group {
    library.group("cell", CELL).expect("cell")
}

/// Kind and name of every group in the cell, in order.
fn groups(library: &Group) -> Vec<String> {
    cell(library)
        .all_groups()
        .map(|group| format!("{} {}", group.kind, group.name().unwrap_or("")).trim_end().to_string())
        .collect()
}

fn pin<'a>(library: &'a Group, name: &str) -> &'a Group {
    cell(library).group("pin", name).unwrap_or_else(|| panic!("pin {}", name))
}

fn arcs(pin: &Group) -> Vec<String> {
    pin.groups("timing")
        .map(|timing| {
            let text = |name| timing.simple(name).map(|value| value.text.clone()).unwrap_or_default();
            format!("{}:{}:{}", text("related_pin"), text("timing_type"), text("when"))
        })
        .collect()
}

// CELLS

#[test]
fn keeps_only_the_named_cell() {
    let library = case();
    let result = kept(&library, &[], &[]);
    let cells: Vec<&str> = result.groups("cell").filter_map(|cell| cell.name()).collect();
    assert_eq!(cells, [CELL]);
    assert_eq!(first_difference(cell(&library), cell(&result)), None);
    assert!(result.group("lu_table_template", "delay").is_some());
}

#[test]
fn missing_cell_is_refused() {
    let library = case();
    let message = refused(&library, &[CELL, "nocell"], &[], &[]);
    assert!(message.contains("cell nocell is not in library subset_pad"), "{}", message);
    let message = refused(&library, &[], &[], &[]);
    assert!(message.contains("at least one --cell"), "{}", message);
}

// PINS

#[test]
fn pin_keeps_what_its_function_names_without_timing() {
    let result = kept(&case(), &["IN"], &[]);
    assert_eq!(
        groups(&result),
        ["pg_pin VCCD", "pin OUT", "pin OE_N", "pin INP_DIS", "pin IN", "pin PAD"]
    );
    assert_eq!(arcs(pin(&result, "IN")), ["PAD:combinational:"]);

    // PAD is kept for the function of IN, and OUT and OE_N for the function and three_state of PAD
    let pad = pin(&result, "PAD");
    assert!(pad.groups("timing").next().is_none());
    assert!(pad.groups("internal_power").next().is_none());
    assert_eq!(pad.simple("three_state").expect("three_state").text, "OE_N");
}

#[test]
fn pin_keeps_the_pins_its_arcs_name() {
    let result = kept(&case(), &["PAD"], &[]);
    assert_eq!(
        groups(&result),
        ["bus DM", "pg_pin VCCD", "pin OUT", "pin OE_N", "pin SLOW", "pin PAD", "leakage_power"]
    );
    assert_eq!(first_difference(pin(&case(), "PAD"), pin(&result, "PAD")), None);
}

#[test]
fn named_bus_bit_keeps_its_bus() {
    let result = kept(&case(), &["DM[0]"], &[]);
    assert_eq!(groups(&result), ["bus DM", "pg_pin VCCD"]);
    let bus = cell(&result).group("bus", "DM").expect("bus DM");
    let bits: Vec<&str> = bus.groups("pin").filter_map(|bit| bit.name()).collect();
    assert_eq!(bits, ["DM[1]", "DM[0]"]);
}

#[test]
fn constant_function_keeps_no_other_pin() {
    let result = kept(&case(), &["TIE_HI_ESD"], &[]);
    assert_eq!(groups(&result), ["pg_pin VCCD", "pin TIE_HI_ESD"]);
}

#[test]
fn pin_is_kept_in_each_named_cell() {
    let result = subset(&case(), &request(&[CELL, WRAPPER], &["PAD"], &[])).expect("subset");
    let cells: Vec<&str> = result.groups("cell").filter_map(|cell| cell.name()).collect();
    assert_eq!(cells, [CELL, WRAPPER]);
    let wrapper = result.group("cell", WRAPPER).expect("wrapper");
    assert_eq!(wrapper.groups("pin").filter_map(|pin| pin.name()).collect::<Vec<_>>(), ["PAD"]);
    assert_eq!(arcs(pin(&result, "PAD")).len(), 3);
}

#[test]
fn missing_pin_is_refused() {
    let library = case();
    let message = refused(&library, &[CELL], &["PAD", "IN_H"], &[]);
    assert!(message.contains("pin IN_H is in none of the cells"), "{}", message);
    let message = refused(&library, &[CELL], &["DM[2]"], &[]);
    assert!(message.contains(&format!("cell {} has none of the pins DM[2]", CELL)), "{}", message);
}

// ARCS

#[test]
fn arcs_with_any_field() {
    let result = kept(&case(), &[], &["OUT:PAD:*:*"]);
    assert_eq!(
        arcs(pin(&result, "PAD")),
        ["OUT:combinational:!OE_N & DM[1] & !SLOW", "OUT:combinational:!OE_N & !DM[1] & !SLOW"]
    );
    assert!(arcs(pin(&result, "IN")).is_empty());

    let result = kept(&case(), &[], &["*:PAD:three_state_enable:"]);
    assert_eq!(arcs(pin(&result, "PAD")), ["OE_N:three_state_enable:"]);
}

#[test]
fn when_matches_with_or_without_blanks() {
    for when in ["!OE_N&!DM[1]&!SLOW", "!OE_N & !DM[1] & !SLOW", " ! OE_N &!DM [1]& !SLOW "] {
        let result = kept(&case(), &[], &[&format!("OUT:PAD:combinational:{}", when)]);
        assert_eq!(arcs(pin(&result, "PAD")), ["OUT:combinational:!OE_N & !DM[1] & !SLOW"], "{}", when);
    }
}

#[test]
fn arcs_within_named_pins() {
    let result = kept(&case(), &["PAD"], &["OE_N:PAD:three_state_enable:"]);
    assert_eq!(arcs(pin(&result, "PAD")), ["OE_N:three_state_enable:"]);
    assert!(cell(&result).group("pin", "IN").is_none());
}

#[test]
fn missing_arc_is_refused() {
    let library = case();
    for arc in [
        "OUT:PAD:combinational:!OE_N & DM[0] & !SLOW",
        "OUT:PAD:combinational:",
        "OUT:PAD:three_state_enable:*",
        "OUT:IN:*:*",
        "SLOW:*:*:*",
    ] {
        let message = refused(&library, &[CELL], &[], &["OUT:PAD:*:*", arc]);
        assert!(message.contains("matches no timing group"), "{}: {}", arc, message);
    }

    // the arc is in the library, but not in the pins kept
    let message = refused(&library, &[CELL], &["IN"], &["OUT:PAD:*:*"]);
    assert!(message.contains("matches no timing group"), "{}", message);
}

#[test]
fn garbled_arc_is_refused() {
    for text in ["", "OUT:PAD", "OUT:PAD:combinational", ":PAD:*:", "OUT::*:", "OUT:PAD::"] {
        assert!(ArcSpec::parse(text).is_err(), "{:?} must be refused", text);
    }
}

// VIEW

#[test]
fn subset_of_view_reads_back_checked() {
    let view = view();
    let arcs = ["OUT:PAD:combinational:!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW", "OE_N:PAD:three_state_enable:*"];
    let result = kept(&view, &["PAD"], &arcs);
    let names: Vec<&str> = cell(&result).groups("pin").filter_map(|pin| pin.name()).collect();
    assert_eq!(names, ["OUT", "OE_N", "SLOW", "PAD"]);
    assert!(cell(&result).group("bus", "DM").is_some());
    assert_eq!(cell(&result).groups("pg_pin").count(), 10);
    assert_eq!(first_difference(pin(&view, "PAD"), pin(&result, "PAD")), None);

    let result = kept(&view, &["IN"], &[]);
    let names: Vec<&str> = cell(&result).groups("pin").filter_map(|pin| pin.name()).collect();
    assert_eq!(names, ["OUT", "OE_N", "INP_DIS", "IN", "PAD"]);
    assert!(pin(&result, "PAD").groups("timing").next().is_none());
}

#[test]
fn dropped_arcs_keep_no_pins() {
    let all = kept(&case(), &["PAD"], &[]);
    let enable = kept(&case(), &["PAD"], &["OE_N:PAD:three_state_enable:*"]);
    assert!(groups(&all).contains(&"bus DM".to_string()) && groups(&all).contains(&"pin SLOW".to_string()));
    assert!(arcs(pin(&enable, "PAD")).iter().all(|arc| arc.starts_with("OE_N:three_state_enable")));
    // OUT and OE_N stay because PAD's function and three_state name them
    assert_eq!(groups(&enable), ["pg_pin VCCD", "pin OUT", "pin OE_N", "pin PAD"]);
}

#[test]
fn cell_without_any_named_pin_is_refused() {
    let message = refused(&case(), &[CELL, WRAPPER], &["OUT"], &[]);
    assert!(message.contains(&format!("cell {} has none of the pins OUT", WRAPPER)), "{}", message);
    let message = refused(&case(), &[WRAPPER, CELL], &["OUT"], &[]);
    assert!(message.contains(&format!("cell {} has none of the pins OUT", WRAPPER)), "{}", message);
}
