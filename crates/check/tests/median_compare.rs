use std::path::PathBuf;

use check::median::{compare, compare_files, median, normalise_when, Bounds, MedianReport, WiderBound};
use liberty::parse::parse_str;

// LIBERTY TEXT

const CELL: &str = "sky130_fd_io__top_gpiov2";
const WHEN_OURS: &str = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
const WHEN_KIT: &str = "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";

fn header(time_unit: &str) -> String {
    format!(
        r#"library (median_case) {{
  time_unit : "{}";
  capacitive_load_unit (1, pf);
  lu_table_template (delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }}
  lu_table_template (delay_swapped) {{
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }}
  lu_table_template (slew_1d) {{
    variable_1 : input_net_transition;
    index_1 ("1, 2");
  }}
"#,
        time_unit
    )
}

fn list(numbers: &[f64]) -> String {
    numbers.iter().map(|number| format!("{:?}", number)).collect::<Vec<_>>().join(", ")
}

fn table(kind: &str, template: &str, index_1: &[f64], index_2: &[f64], values: &[Vec<f64>]) -> String {
    let mut text = format!("        {} (\"{}\") {{\n          index_1 (\"{}\");\n", kind, template, list(index_1));
    if !index_2.is_empty() {
        text += &format!("          index_2 (\"{}\");\n", list(index_2));
    }
    let rows: Vec<String> = values.iter().map(|row| format!("\"{}\"", list(row))).collect();
    text += &format!("          values ({});\n        }}\n", rows.join(", \\\n            "));
    text
}

fn scalar(kind: &str, value: f64) -> String {
    format!("        {} (scalar) {{\n          values (\"{:?}\");\n        }}\n", kind, value)
}

fn timing(related_pin: &str, timing_type: Option<&str>, when: Option<&str>, tables: &[String]) -> String {
    let mut text = format!("      timing () {{\n        related_pin : \"{}\";\n", related_pin);
    if let Some(timing_type) = timing_type {
        text += &format!("        timing_type : {};\n", timing_type);
    }
    if let Some(when) = when {
        text += &format!("        when : \"{}\";\n", when);
    }
    for table in tables {
        text += table;
    }
    text + "      }\n"
}

fn library(time_unit: &str, cell: &str, pins: &[(&str, Vec<String>)]) -> String {
    let mut text = header(time_unit);
    text += &format!("  cell (\"{}\") {{\n", cell);
    for (pin, timings) in pins {
        text += &format!("    pin ({}) {{\n      direction : inout;\n", pin);
        for timing in timings {
            text += timing;
        }
        text += "    }\n";
    }
    text + "  }\n}\n"
}

fn parse(text: &str) -> liberty::ast::Group {
    parse_str(text, "case.lib").unwrap_or_else(|error| panic!("{}\n{}", error, text))
}

fn plain() -> Bounds {
    Bounds::new(25.0, vec![]).unwrap()
}

fn close(actual: f64, expected: f64) {
    let relative = ((actual - expected) / expected).abs();
    assert!(relative <= 1e-9, "got {}, expected {}", actual, expected);
}

fn message(result: anyhow::Result<MedianReport>) -> String {
    format!("{:#}", result.expect_err("comparison should fail"))
}

// KIT REFERENCE

//            c=1    c=10
//   t=0.1    1      2
//   t=1.0    3      5
fn kit_cell_rise() -> String {
    table("cell_rise", "delay", &[0.1, 1.0], &[1.0, 10.0], &[vec![1.0, 2.0], vec![3.0, 5.0]])
}

fn kit() -> liberty::ast::Group {
    parse(&library(
        "1ns",
        CELL,
        &[(
            "PAD",
            vec![
                timing("OE_N", Some("three_state_enable"), Some("DM[2]"), &[kit_cell_rise()]),
                timing("OUT", Some("combinational"), Some(WHEN_KIT), &[kit_cell_rise()]),
            ],
        )],
    ))
}

// Our grid t = 0.1, 0.55, 1.0 and c = 1, 5.5, 10, 20. The kit's bilinear values inside its range:
//            c=1    c=5.5   c=10
//   t=0.1    1      1.5     2
//   t=0.55   2      2.75    3.5
//   t=1.0    3      4       5
// c=20 lies outside the kit's range and holds 1000, which must not count.
fn ours_scaled(factor: f64) -> String {
    let kit_values = [[1.0, 1.5, 2.0], [2.0, 2.75, 3.5], [3.0, 4.0, 5.0]];
    let values: Vec<Vec<f64>> = kit_values
        .iter()
        .map(|row| {
            let mut scaled: Vec<f64> = row.iter().map(|value| value * factor).collect();
            scaled.push(1000.0);
            scaled
        })
        .collect();
    let cell_rise = table("cell_rise", "delay", &[0.1, 0.55, 1.0], &[1.0, 5.5, 10.0, 20.0], &values);
    library("1ns", CELL, &[("PAD", vec![timing("OUT", None, Some(WHEN_OURS), &[cell_rise])])])
}

fn compare_scaled(factor: f64, bounds: &Bounds) -> MedianReport {
    compare(&parse(&ours_scaled(factor)), &kit(), CELL, bounds).unwrap()
}

// BOUND

#[test]
fn just_past_the_bound_fails() {
    let report = compare_scaled(1.2501, &plain());
    assert_eq!(report.rows.len(), 1);
    let row = &report.rows[0];
    assert_eq!(row.class, "OUT:PAD:combinational");
    assert_eq!(row.table, "cell_rise");
    assert_eq!(row.count, 9);
    close(row.median_pct, 25.01);
    assert!(!row.pass);
    assert!(!report.pass);
}

#[test]
fn just_under_the_bound_passes() {
    let report = compare_scaled(1.2499, &plain());
    close(report.rows[0].median_pct, 24.99);
    assert_eq!(report.rows[0].count, 9);
    assert!(report.rows[0].pass);
    assert!(report.pass);
}

#[test]
fn fast_side_is_judged_the_same() {
    let past = compare_scaled(0.7499, &plain());
    close(past.rows[0].median_pct, 25.01);
    assert!(!past.pass);

    let under = compare_scaled(0.7501, &plain());
    close(under.rows[0].median_pct, 24.99);
    assert!(under.pass);
}

// WIDER BOUND

#[test]
fn wider_bound_applies_to_its_own_class_only() {
    let median_30 = 1.30;
    assert!(!compare_scaled(median_30, &plain()).pass);

    let reason = "measured".to_string();
    let own = Bounds::new(
        25.0,
        vec![WiderBound { class: "OUT:PAD:combinational".to_string(), bound_pct: 35.0, reason: reason.clone() }],
    )
    .unwrap();
    let report = compare_scaled(median_30, &own);
    close(report.rows[0].median_pct, 30.0);
    assert_eq!(report.rows[0].bound_pct, 35.0);
    assert!(report.pass);

    let other = Bounds::new(
        25.0,
        vec![WiderBound { class: "OE_N:PAD:three_state_enable".to_string(), bound_pct: 35.0, reason }],
    )
    .unwrap();
    let report = compare_scaled(median_30, &other);
    assert_eq!(report.rows[0].bound_pct, 25.0);
    assert!(!report.pass);
}

// MEDIAN

#[test]
fn median_of_odd_and_even_counts() {
    close(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
    close(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
    close(median(&[7.0]).unwrap(), 7.0);
    close(median(&[1.0, 9.0]).unwrap(), 5.0);
}

#[test]
fn median_does_not_depend_on_order() {
    let forward = [0.5, 0.1, 0.4, 0.2, 0.3, 0.9];
    let mut backward = forward;
    backward.reverse();
    let shuffled = [0.3, 0.9, 0.1, 0.5, 0.2, 0.4];
    close(median(&forward).unwrap(), 0.35);
    close(median(&backward).unwrap(), 0.35);
    close(median(&shuffled).unwrap(), 0.35);
}

#[test]
fn median_of_nothing_or_not_a_number_fails() {
    assert!(median(&[]).is_err());
    assert!(median(&[1.0, f64::NAN]).is_err());
}

// Two arcs of one class on the kit's own grid, kit values 1, 2, 3, 5:
//   "!SLOW" errors 0.10, 0.12, 0.14, 0.30 (ours 1.10, 2.24, 3.42, 6.50)
//   "SLOW"  errors 0.20, 0.22, 0.35, 0.24 (ours 1.20, 2.44, 4.05, 6.20)
// Pooled and sorted: 0.10 0.12 0.14 0.20 0.22 0.24 0.30 0.35, median (0.20 + 0.22) / 2 = 0.21.
// The worst is 0.35 of "SLOW" at t=1.0, c=1.
fn two_arcs(slow_first: bool) -> MedianReport {
    let arc = |when: &str, values: [f64; 4]| {
        let table = table(
            "cell_rise",
            "delay",
            &[0.1, 1.0],
            &[1.0, 10.0],
            &[vec![values[0], values[1]], vec![values[2], values[3]]],
        );
        timing("OUT", Some("combinational"), Some(when), &[table])
    };
    let fast = arc("!SLOW", [1.10, 2.24, 3.42, 6.50]);
    let slow = arc("SLOW", [1.20, 2.44, 4.05, 6.20]);
    let arcs = if slow_first { vec![slow, fast] } else { vec![fast, slow] };
    let ours = library("1ns", CELL, &[("PAD", arcs)]);

    let kit_arcs = vec![
        timing("OUT", Some("combinational"), Some("(SLOW)"), &[kit_cell_rise()]),
        timing("OUT", Some("combinational"), Some("( !SLOW )"), &[kit_cell_rise()]),
    ];
    let kit = library("1ns", CELL, &[("PAD", kit_arcs)]);
    compare(&parse(&ours), &parse(&kit), CELL, &plain()).unwrap()
}

#[test]
fn pooled_median_and_worst_do_not_depend_on_arc_order() {
    let forward = two_arcs(false);
    let backward = two_arcs(true);
    assert_eq!(forward, backward);

    let row = &forward.rows[0];
    assert_eq!(row.count, 8);
    close(row.median_pct, 21.0);
    close(row.worst.error_pct, 35.0);
    assert_eq!(row.worst.when.as_deref(), Some("SLOW"));
    assert_eq!(row.worst.point[0].variable, "input_net_transition");
    assert_eq!(row.worst.point[0].value, 1.0);
    assert_eq!(row.worst.point[1].variable, "total_output_net_capacitance");
    assert_eq!(row.worst.point[1].value, 1.0);
    assert_eq!(row.worst.ours, 4.05);
    assert_eq!(row.worst.kit, 3.0);
    assert!(forward.pass);
}

// AXES

#[test]
fn swapped_template_variables_are_matched_by_name() {
    // Same data as ours_scaled(1.1) with the two axes exchanged.
    let kit_values = [[1.0, 1.5, 2.0], [2.0, 2.75, 3.5], [3.0, 4.0, 5.0]];
    let transposed: Vec<Vec<f64>> =
        (0..3).map(|column| (0..3).map(|row| kit_values[row][column] * 1.1).collect()).collect();
    let cell_rise = table("cell_rise", "delay_swapped", &[1.0, 5.5, 10.0], &[0.1, 0.55, 1.0], &transposed);
    let ours = library("1ns", CELL, &[("PAD", vec![timing("OUT", None, Some(WHEN_OURS), &[cell_rise])])]);

    let report = compare(&parse(&ours), &kit(), CELL, &plain()).unwrap();
    assert_eq!(report.rows[0].count, 9);
    close(report.rows[0].median_pct, 10.0);
    assert_eq!(report.rows[0].worst.point[0].variable, "total_output_net_capacitance");
}

#[test]
fn kit_scalar_and_one_dimensional_tables() {
    // Kit fall_transition is a scalar 2.0 and rise_transition is 1 at t=0.1 and 2 at t=1.0.
    let kit_arc = timing(
        "OUT",
        None,
        Some(WHEN_KIT),
        &[scalar("fall_transition", 2.0), table("rise_transition", "slew_1d", &[0.1, 1.0], &[], &[vec![1.0, 2.0]])],
    );
    let kit = library("1ns", CELL, &[("PAD", vec![kit_arc])]);

    // Ours is 10 percent slow everywhere: 2.2 for the fall, and 1.1, 1.65, 2.2 for t = 0.1, 0.55, 1.0.
    let rise = vec![vec![1.1, 1.1], vec![1.65, 1.65], vec![2.2, 2.2]];
    let fall = vec![vec![2.2, 2.2], vec![2.2, 2.2], vec![2.2, 2.2]];
    let our_arc = timing(
        "OUT",
        None,
        Some(WHEN_OURS),
        &[
            table("rise_transition", "delay", &[0.1, 0.55, 1.0], &[1.0, 10.0], &rise),
            table("fall_transition", "delay", &[0.1, 0.55, 1.0], &[1.0, 10.0], &fall),
        ],
    );
    let ours = library("1ns", CELL, &[("PAD", vec![our_arc])]);

    let report = compare(&parse(&ours), &parse(&kit), CELL, &plain()).unwrap();
    assert_eq!(report.rows.len(), 2);
    for row in &report.rows {
        assert_eq!(row.count, 6, "{}", row.table);
        close(row.median_pct, 10.0);
    }
    assert_eq!(report.rows[0].table, "fall_transition");
    assert_eq!(report.rows[1].table, "rise_transition");
}

#[test]
fn when_is_compared_without_spaces_and_outer_parentheses() {
    assert_eq!(normalise_when("(  !OE_N & DM[2] )"), "!OE_N&DM[2]");
    assert_eq!(normalise_when("!OE_N&DM[2]"), "!OE_N&DM[2]");
    assert_eq!(normalise_when("(A) & (B)"), "(A)&(B)");
    assert_eq!(normalise_when("((A & B))"), "(A&B)");
}

// MISSING PIECES

#[test]
fn missing_arc_fails() {
    let extra = timing("OE_N", Some("three_state_disable"), Some("DM[2]"), &[kit_cell_rise()]);
    let ours = library("1ns", CELL, &[("PAD", vec![extra])]);
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("kit has no arc OE_N -> PAD (three_state_disable)"), "{}", text);
}

#[test]
fn different_when_is_a_missing_arc() {
    let ours = library("1ns", CELL, &[("PAD", vec![timing("OUT", None, Some("!OE_N & SLOW"), &[kit_cell_rise()])])]);
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("kit has no arc OUT -> PAD (combinational) when \"!OE_N & SLOW\""), "{}", text);
}

#[test]
fn missing_table_kind_fails() {
    let slew = table("rise_transition", "delay", &[0.1, 1.0], &[1.0, 10.0], &[vec![1.0, 2.0], vec![3.0, 5.0]]);
    let ours = library("1ns", CELL, &[("PAD", vec![timing("OUT", None, Some(WHEN_OURS), &[kit_cell_rise(), slew])])]);
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("has no rise_transition table"), "{}", text);
}

#[test]
fn missing_cell_or_pin_fails() {
    let ours = parse(&ours_scaled(1.0));
    let text = message(compare(&ours, &kit(), "nokit_cell", &plain()));
    assert!(text.contains("our library has no cell nokit_cell"), "{}", text);

    let other_kit = library("1ns", "other_cell", &[("PAD", vec![])]);
    let text = message(compare(&ours, &parse(&other_kit), CELL, &plain()));
    assert!(text.contains("kit library has no cell"), "{}", text);

    let ours = library("1ns", CELL, &[("PAD_B", vec![timing("OUT", None, Some(WHEN_OURS), &[kit_cell_rise()])])]);
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("kit cell has no pin PAD_B"), "{}", text);
}

#[test]
fn no_entry_inside_the_kit_range_fails() {
    let far = table("cell_rise", "delay", &[2.0, 3.0], &[1.0, 10.0], &[vec![1.0, 2.0], vec![3.0, 5.0]]);
    let ours = library("1ns", CELL, &[("PAD", vec![timing("OUT", None, Some(WHEN_OURS), &[far])])]);
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("lies inside the kit's index range"), "{}", text);
}

#[test]
fn cell_without_arcs_fails() {
    let ours = library("1ns", CELL, &[("PAD", vec![])]);
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("has no timing arcs"), "{}", text);
}

#[test]
fn arc_without_tables_or_related_pin_fails() {
    let ours = library("1ns", CELL, &[("PAD", vec![timing("OUT", None, Some(WHEN_OURS), &[])])]);
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("has no delay or slew table"), "{}", text);

    let text = ours_scaled(1.0).replace("related_pin : \"OUT\";", "");
    let text = message(compare(&parse(&text), &kit(), CELL, &plain()));
    assert!(text.contains("has no related_pin"), "{}", text);
}

#[test]
fn table_kind_outside_the_check_fails() {
    let constraint = table("rise_constraint", "delay", &[0.1, 1.0], &[1.0, 10.0], &[vec![1.0, 2.0], vec![3.0, 5.0]]);
    let ours = library("1ns", CELL, &[("PAD", vec![timing("OUT", None, Some(WHEN_OURS), &[constraint])])]);
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("rise_constraint group, which the kit-median check does not compare"), "{}", text);
}

#[test]
fn ambiguous_kit_arc_fails() {
    let duplicate = timing("OUT", None, Some(WHEN_KIT), &[kit_cell_rise()]);
    let kit = library("1ns", CELL, &[("PAD", vec![duplicate.clone(), duplicate])]);
    let text = message(compare(&parse(&ours_scaled(1.0)), &parse(&kit), CELL, &plain()));
    assert!(text.contains("kit has 2 timing groups"), "{}", text);
}

#[test]
fn zero_kit_value_fails() {
    let zero = table("cell_rise", "delay", &[0.1, 1.0], &[1.0, 10.0], &[vec![0.0, 2.0], vec![3.0, 5.0]]);
    let kit = library("1ns", CELL, &[("PAD", vec![timing("OUT", None, Some(WHEN_KIT), &[zero])])]);
    let text = message(compare(&parse(&ours_scaled(1.0)), &parse(&kit), CELL, &plain()));
    assert!(text.contains("relative error is undefined"), "{}", text);
}

#[test]
fn different_units_fail() {
    let ours = ours_scaled(1.0).replace("\"1ns\"", "\"1ps\"");
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("units differ"), "{}", text);

    let ours = ours_scaled(1.0).replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);");
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("units differ"), "{}", text);

    let ours = ours_scaled(1.0).replace("time_unit : \"1ns\";", "");
    let text = message(compare(&parse(&ours), &kit(), CELL, &plain()));
    assert!(text.contains("time_unit is missing"), "{}", text);
}

#[test]
fn pins_inside_a_bus_are_found() {
    let wrap = |timings: Vec<String>| {
        let mut text = header("1ns");
        text += &format!("  cell (\"{}\") {{\n    bus (DM) {{\n      pin (\"DM[2]\") {{\n", CELL);
        for timing in timings {
            text += &timing;
        }
        text + "      }\n    }\n  }\n}\n"
    };
    let ours = wrap(vec![timing("HLD_H_N", None, None, &[kit_cell_rise()])]);
    let kit = wrap(vec![timing("HLD_H_N", Some("combinational"), None, &[kit_cell_rise()])]);
    let report = compare(&parse(&ours), &parse(&kit), CELL, &plain()).unwrap();
    assert_eq!(report.rows[0].class, "HLD_H_N:DM[2]:combinational");
    assert_eq!(report.rows[0].count, 4);
    assert_eq!(report.rows[0].median_pct, 0.0);
}

// FILES AND OUTPUT

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/median").join(name)
}

#[test]
fn files_are_compared() {
    let report = compare_files(&case("ours.lib"), &case("kit.lib"), CELL, &plain()).unwrap();
    assert_eq!(report.rows.len(), 2);
    assert!(report.pass);
}

#[test]
fn missing_kit_file_fails() {
    let error = compare_files(&case("ours.lib"), &case("nokit.lib"), CELL, &plain()).unwrap_err();
    let text = format!("{:#}", error);
    assert!(text.contains("nokit.lib"), "{}", text);
}

#[test]
fn garbled_file_fails() {
    assert!(compare_files(&case("ours_garbled.lib"), &case("kit.lib"), CELL, &plain()).is_err());
}

#[test]
fn report_serialises_and_prints() {
    let report = compare_scaled(1.2501, &plain());
    let json: serde_json::Value = serde_json::from_str(&report.to_json().unwrap()).unwrap();
    assert_eq!(json["cell"], CELL);
    assert_eq!(json["pass"], false);
    assert_eq!(json["rows"][0]["class"], "OUT:PAD:combinational");
    assert_eq!(json["rows"][0]["count"], 9);
    assert_eq!(json["rows"][0]["pass"], false);

    let text = report.to_string();
    assert!(text.contains("OUT:PAD:combinational"), "{}", text);
    assert!(text.contains("cell_rise"), "{}", text);
    assert!(text.trim_end().ends_with("FAIL"), "{}", text);
}
