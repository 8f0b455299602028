//! The canonical extracted netlist: one small committed extraction fed in two card orders
//! (with Magic's other differences between runs) must give the same files.

use std::path::Path;

use spice::extract::{capacitor_value, prepare_extraction, PreparedExtraction};
use spice::netlist::flatten;

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/extract").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("reading {}", path.display()))
}

fn prepared(text: &str) -> PreparedExtraction {
    let ports = flatten(&case("schematic.sp"), "pad").unwrap().ports;
    prepare_extraction(text, "pad", &[], &ports).unwrap()
}

/// Files as `ark-derate extract` writes their cards: full, then reduced.
fn files(text: &str) -> (String, String) {
    let prepared = prepared(text);
    (prepared.full.to_spice(), prepared.reduced.to_spice())
}

/// The committed extraction as another Magic run could write it: cards in reverse order,
/// capacitors numbered in that order, one capacitor's ends the other way round, the
/// zero-valued capacitor left out, and a sum that differs in its last figures.
fn other_run(text: &str) -> String {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|line| line.starts_with(".subckt")).unwrap() + 1;
    let end = lines.iter().position(|line| line.starts_with(".ends")).unwrap();
    let mut cards: Vec<String> = lines[start..end].iter().rev().map(|line| line.to_string()).collect();
    cards.retain(|card| !card.ends_with(" 0"));
    let mut capacitors = 0;
    for card in &mut cards {
        if card.starts_with('C') {
            let rest = card.split_once(' ').unwrap().1.to_string();
            *card = format!("C{} {}", capacitors, rest);
            capacitors += 1;
        }
    }
    let mut other: Vec<String> = lines[..start].iter().map(|line| line.to_string()).collect();
    for card in cards {
        let card = card
            .replace("m1_40_20# a_10_20# 0.11f", "a_10_20# m1_40_20# 0.11f")
            .replace("a_10_20# VSS 0.52f", "a_10_20# VSS 0.52000001f");
        other.push(card);
    }
    other.extend(lines[end..].iter().map(|line| line.to_string()));
    other.join("\n") + "\n"
}

#[test]
fn two_card_orders_give_the_same_files() {
    let text = case("layout.sp");
    let other = other_run(&text);
    assert_ne!(text, other);
    assert!(!other.contains(" 0\n"), "the zero-valued capacitor is still in the other run");
    assert_eq!(files(&text), files(&other));
}

#[test]
fn the_canonical_form_names_cards_in_its_order() {
    let (full, reduced) = files(&case("layout.sp"));
    let names: Vec<&str> = full.lines().skip(1).filter_map(|line| line.split_whitespace().next()).collect();
    assert_eq!(names, ["X0", "X1", "X2", "X3", "X4", "R0", "C0", "C1", "C2", "C3", "C4", ".ENDS"]);
    // the merged pair of nfets becomes one card with m=2, and the numbering starts again
    assert!(reduced.contains("X0 a_10_20# A VSS VSS sky130_fd_pr__nfet_01v8"), "{}", reduced);
    assert!(reduced.contains("m=2"));
    assert!(!reduced.contains("X4 "));
}

#[test]
fn a_value_past_the_rounding_gives_another_file() {
    let text = case("layout.sp");
    let moved = text.replace("a_10_20# VSS 0.52f", "a_10_20# VSS 0.5203f");
    assert_ne!(files(&text), files(&moved));
}

#[test]
fn capacitors_keep_four_figures() {
    assert_eq!(capacitor_value(16.2585e-15).unwrap(), "16.26f");
    assert_eq!(capacitor_value(16.25849e-15).unwrap(), "16.26f");
    assert_eq!(capacitor_value(0.00103e-15).unwrap(), "0.00103f");
    assert_eq!(capacitor_value(1234.56e-15).unwrap(), "1235f");
    assert!(capacitor_value(0.0).is_err());
    assert!(capacitor_value(-1e-15).is_err());
    assert!(capacitor_value(f64::NAN).is_err());
}

#[test]
fn a_garbled_capacitor_fails() {
    let text = case("layout.sp").replace("0.52f", "0.52q");
    let ports = flatten(&case("schematic.sp"), "pad").unwrap().ports;
    assert!(prepare_extraction(&text, "pad", &[], &ports).is_err());
}
