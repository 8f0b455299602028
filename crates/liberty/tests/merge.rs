use std::path::PathBuf;

use liberty::edit::{delete, EditPath};
use liberty::merge::{merge, Clash, Prefer};
use liberty::subset::{subset, SubsetRequest};
use liberty::{first_difference, parse_checked, parse_file, write, Group, Item};

const CELL: &str = "sky130_fd_io__top_gpiov2";
const WRAPPER: &str = "sky130_ef_io__gpiov2_pad";
const WRAPPED: &str = "sky130_ef_io__gpiov2_pad_wrapped";

const UNITS: &str = "\ttime_unit : \"1ns\";\n\tcapacitive_load_unit(1, pf);\n";
const TEMPLATE: &str = r#"	lu_table_template (delay) {
		variable_1 : input_net_transition;
		index_1("0.01, 0.5");
	}
"#;
const ARC: &str = concat!(
    "library(merge_case)/cell(sky130_fd_io__top_gpiov2)/pin(PAD)/",
    "timing(related_pin=OUT, timing_type=combinational, when=!OE_N & DM[2])"
);

// TEXT

fn timing(when: &str, values: &str) -> String {
    format!(
        r#"			timing () {{
				related_pin : "OUT";
				when : "{}";
				cell_rise (delay) {{
					values("{}");
				}}
			}}
"#,
        when, values
    )
}

fn gpio(capacitance: &str, timings: &str) -> String {
    format!(
        r#"	cell ("{}") {{
		pin (OUT) {{
			direction : input;
		}}
		pin (PAD) {{
			direction : inout;
			capacitance : {};
{}		}}
	}}
"#,
        CELL, capacitance, timings
    )
}

fn cell(name: &str) -> String {
    format!("\tcell (\"{}\") {{\n\t\tpin (PAD) {{\n\t\t\tdirection : inout;\n\t\t}}\n\t}}\n", name)
}

fn library(body: &str) -> Group {
    let text = format!("library (merge_case) {{\n{}}}\n", body);
    parse_checked(&text, "merge_case.lib").unwrap_or_else(|error| panic!("{}\n{}", error, text))
}

fn standard(capacitance: &str, timings: &str) -> Group {
    library(&format!("{}{}{}", UNITS, TEMPLATE, gpio(capacitance, timings)))
}

fn view() -> Group {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib");
    parse_file(&path).unwrap_or_else(|error| panic!("{:#}", error))
}

// RESULTS

fn merged(first: &Group, second: &Group, prefer: Option<Prefer>) -> (Group, Vec<Clash>) {
    let (result, clashes) = merge(first, second, prefer).unwrap_or_else(|error| panic!("{:#}", error));
    let again = parse_checked(&write(&result), "merged.lib").unwrap_or_else(|error| panic!("{}", error));
    (again, clashes)
}

fn refused(first: &Group, second: &Group, prefer: Option<Prefer>) -> String {
    format!("{:#}", merge(first, second, prefer).expect_err("merge must be refused"))
}

fn same(left: &Group, right: &Group) {
    if let Some(difference) = first_difference(left, right) {
        panic!("libraries differ at {}", difference);
    }
}

fn pad(library: &Group) -> &Group {
    library.group("cell", CELL).and_then(|cell| cell.group("pin", "PAD")).expect("pin PAD")
}

fn rows(library: &Group) -> Vec<String> {
    pad(library)
        .groups("timing")
        .map(|timing| {
            let table = timing.groups("cell_rise").next().expect("cell_rise");
            let values = &table.complex("values").expect("values").values[0].text;
            format!("{} | {}", timing.simple("when").expect("when").text, values)
        })
        .collect()
}

/// Kind and name of every group in a group, in order.
fn groups(group: &Group) -> Vec<String> {
    group
        .all_groups()
        .map(|child| format!("{} {}", child.kind, child.name().unwrap_or("")).trim_end().to_string())
        .collect()
}

// CLASHES

#[test]
fn clash_is_refused_with_its_path() {
    let fast = standard("0.61", &timing("!OE_N & DM[2]", "2.21, 2.64"));
    let slow = standard("0.61", &timing("!OE_N & DM[2]", "2.21, 2.65"));
    for (first, second) in [(&fast, &slow), (&slow, &fast)] {
        let message = refused(first, second, None);
        assert!(message.starts_with("1 clash(es)"), "{}", message);
        assert!(message.contains(ARC), "{}", message);
        assert!(message.contains("cell_rise(delay)/values(\"2.21, 2.6"), "{}", message);
    }
}

#[test]
fn attribute_clash_is_refused_with_its_path() {
    let small = standard("0.611371", "");
    let large = standard("0.615312", "");
    for (first, second) in [(&small, &large), (&large, &small)] {
        let message = refused(first, second, None);
        let path = "library(merge_case)/cell(sky130_fd_io__top_gpiov2)/pin(PAD)/capacitance";
        assert!(message.contains(&format!("{}: capacitance : ", path)), "{}", message);
    }
}

#[test]
fn prefer_first_keeps_the_first() {
    let fast = standard("0.611371", &timing("!OE_N & DM[2]", "2.21, 2.64"));
    let slow = standard("0.615312", &timing("!OE_N & DM[2]", "2.21, 2.65"));

    let (result, clashes) = merged(&fast, &slow, Some(Prefer::First));
    same(&result, &fast);
    let paths: Vec<&str> = clashes.iter().map(|clash| clash.path.as_str()).collect();
    assert_eq!(paths, ["library(merge_case)/cell(sky130_fd_io__top_gpiov2)/pin(PAD)/capacitance", ARC]);

    let (result, clashes) = merged(&slow, &fast, Some(Prefer::First));
    same(&result, &slow);
    assert_eq!(clashes.len(), 2);
}

#[test]
fn prefer_second_keeps_the_second() {
    let fast = standard("0.611371", &timing("!OE_N & DM[2]", "2.21, 2.64"));
    let slow = standard("0.615312", &timing("!OE_N & DM[2]", "2.21, 2.65"));

    let (result, clashes) = merged(&fast, &slow, Some(Prefer::Second));
    same(&result, &slow);
    assert_eq!(clashes.len(), 2);

    let (result, clashes) = merged(&slow, &fast, Some(Prefer::Second));
    same(&result, &fast);
    assert_eq!(clashes.len(), 2);
}

#[test]
fn different_when_is_no_clash() {
    let high = standard("0.61", &timing("!OE_N & DM[2]", "2.21, 2.64"));
    let low = standard("0.61", &timing("!OE_N & !DM[2]", "2.35, 2.78"));

    // The added arc follows capacitance, its neighbour in the second library,
    // so it lands ahead of the first's arc.
    let (result, clashes) = merged(&high, &low, None);
    assert!(clashes.is_empty());
    assert_eq!(rows(&result), ["!OE_N & !DM[2] | 2.35, 2.78", "!OE_N & DM[2] | 2.21, 2.64"]);

    let (result, clashes) = merged(&low, &high, None);
    assert!(clashes.is_empty());
    assert_eq!(rows(&result), ["!OE_N & DM[2] | 2.21, 2.64", "!OE_N & !DM[2] | 2.35, 2.78"]);
}

#[test]
fn added_arc_follows_the_shared_arc() {
    let one = standard("0.61", &timing("!OE_N & DM[2]", "2.21, 2.64"));
    let two = standard(
        "0.61",
        &format!("{}{}", timing("!OE_N & DM[2]", "2.21, 2.64"), timing("!OE_N & !DM[2]", "2.35, 2.78")),
    );
    for (first, second) in [(&one, &two), (&two, &one)] {
        let (result, clashes) = merged(first, second, None);
        assert!(clashes.is_empty());
        same(&result, &two);
    }
}

// ADDITIONS

#[test]
fn cell_only_in_second_goes_after_its_neighbour() {
    let first = library(&format!("{}{}{}", UNITS, cell(WRAPPER), cell(WRAPPED)));
    let second = library(&format!("{}{}{}", UNITS, cell(WRAPPER), cell(CELL)));
    let (result, clashes) = merged(&first, &second, None);
    assert!(clashes.is_empty());
    assert_eq!(
        groups(&result),
        [format!("cell {}", WRAPPER), format!("cell {}", CELL), format!("cell {}", WRAPPED)]
    );

    let (result, _) = merged(&second, &first, None);
    assert_eq!(
        groups(&result),
        [format!("cell {}", WRAPPER), format!("cell {}", WRAPPED), format!("cell {}", CELL)]
    );
}

#[test]
fn template_only_in_second_goes_before_the_cells() {
    let plain = library(&format!("{}{}", UNITS, cell(CELL)));
    let arc = timing("!OE_N & DM[2]", "2.21, 2.64");
    let timed = library(&format!("{}{}{}", UNITS, TEMPLATE, gpio("0.61", &arc)));
    let (result, clashes) = merged(&plain, &timed, None);
    assert!(clashes.is_empty());
    assert_eq!(groups(&result), ["lu_table_template delay", &format!("cell {}", CELL)]);
    assert_eq!(rows(&result), ["!OE_N & DM[2] | 2.21, 2.64"]);

    // with no item ahead of it in the second library, the template still goes ahead of the cells
    let leading = library(&format!("{}{}{}", TEMPLATE, UNITS, cell(CELL)));
    let (result, _) = merged(&plain, &leading, None);
    assert_eq!(groups(&result), ["lu_table_template delay", &format!("cell {}", CELL)]);
}

// UNITS

#[test]
fn different_units_are_refused_whatever_the_preference() {
    let nanosecond = standard("0.61", "");
    let picosecond = library(&format!(
        "\ttime_unit : \"1ps\";\n\tcapacitive_load_unit(1, pf);\n{}{}",
        TEMPLATE,
        gpio("0.61", "")
    ));
    let femtofarad = library(&format!(
        "\ttime_unit : \"1ns\";\n\tcapacitive_load_unit(1, ff);\n{}{}",
        TEMPLATE,
        gpio("0.61", "")
    ));
    for other in [&picosecond, &femtofarad] {
        for prefer in [None, Some(Prefer::First), Some(Prefer::Second)] {
            for (first, second) in [(&nanosecond, other), (other, &nanosecond)] {
                let message = refused(first, second, prefer);
                assert!(message.contains("different units"), "{}", message);
            }
        }
    }
}

#[test]
fn merge_needs_two_libraries() {
    let library = standard("0.61", "");
    let cell = library.group("cell", CELL).expect("cell").clone();
    let message = refused(&library, &cell, None);
    assert!(message.contains("two library groups"), "{}", message);
    let message = refused(&cell, &library, Some(Prefer::First));
    assert!(message.contains("two library groups"), "{}", message);
}

// VIEW

#[test]
fn view_merged_with_itself_is_unchanged() {
    let view = view();
    let (result, clashes) = merge(&view, &view, None).expect("merge");
    assert!(clashes.is_empty());
    same(&result, &view);
    assert_eq!(write(&result), write(&view));
}

fn view_subset(pins: &[&str]) -> Group {
    let request = SubsetRequest {
        cells: vec![CELL.to_string()],
        pins: pins.iter().map(|pin| pin.to_string()).collect(),
        arcs: Vec::new(),
    };
    subset(&view(), &request).unwrap_or_else(|error| panic!("{:#}", error))
}

#[test]
fn timing_from_one_side_only_restores_the_view() {
    let mut untimed = view();
    let path = EditPath::parse(&format!("cell({})/pin(PAD)/timing[*]", CELL)).expect("path");
    delete(&mut untimed, &path).expect("delete timing");
    let pad_only = view_subset(&["PAD"]);

    let (result, clashes) = merged(&untimed, &pad_only, None);
    assert!(clashes.is_empty());
    same(&result, &view());

    let (result, clashes) = merged(&pad_only, &untimed, None);
    assert!(clashes.is_empty());
    same(&result, &view());
}

#[test]
fn pad_and_in_subsets_join() {
    let pad_only = view_subset(&["PAD"]);
    let in_only = view_subset(&["IN"]);
    let both = view_subset(&["PAD", "IN"]);

    // pins only in the second library follow their neighbour there, so the order is not the view's
    let cases = [
        (&pad_only, &in_only, ["DM", "OUT", "OE_N", "INP_DIS", "IN", "SLOW", "PAD"]),
        (&in_only, &pad_only, ["DM", "OUT", "OE_N", "SLOW", "INP_DIS", "IN", "PAD"]),
    ];
    for (first, second, order) in cases {
        let (result, clashes) = merged(first, second, None);
        assert!(clashes.is_empty());
        let cell = result.group("cell", CELL).expect("cell");
        let names: Vec<&str> = cell
            .all_groups()
            .filter(|group| group.kind != "pg_pin")
            .filter_map(|group| group.name())
            .collect();
        assert_eq!(names, order);

        let expected = both.group("cell", CELL).expect("cell");
        for group in cell.all_groups() {
            let name = group.name().expect("named group");
            let wanted = expected.group(&group.kind, name).expect("group in the joint subset");
            same(group, wanted);
        }
        assert_eq!(cell.items.len(), expected.items.len());
        let header = |library: &Group| -> Vec<Item> {
            let outside = |item: &&Item| !matches!(item, Item::Group(group) if group.kind == "cell");
            library.items.iter().filter(outside).cloned().collect()
        };
        assert_eq!(header(&result), header(&both));
    }
}

// SPELLING

#[test]
fn unit_on_one_side_only_is_refused() {
    let with_unit = standard("0.61", "");
    let without = library(&format!("\tcapacitive_load_unit(1, pf);\n{}{}", TEMPLATE, gpio("0.61", "")));
    let message = refused(&without, &with_unit, Some(Prefer::Second));
    assert!(message.contains("only the second library sets time_unit"), "{}", message);
    let message = refused(&with_unit, &without, Some(Prefer::First));
    assert!(message.contains("only the first library sets time_unit"), "{}", message);
}

#[test]
fn condition_spelt_without_blanks_is_the_same_arc() {
    let spaced = standard("0.61", &timing("!OE_N & DM[2]", "2.21, 2.64"));
    let tight = standard("0.61", &timing("!OE_N&DM[2]", "2.21, 2.64"));
    for (first, second) in [(&spaced, &tight), (&tight, &spaced)] {
        let (result, clashes) = merged(first, second, None);
        assert!(clashes.is_empty(), "{:?}", clashes);
        same(&result, first);
        assert_eq!(pad(&result).groups("timing").count(), 1);
    }
    let other = standard("0.61", &timing("!OE_N&DM[2]", "2.21, 2.65"));
    let message = refused(&spaced, &other, None);
    assert!(message.contains(ARC), "{}", message);
}

#[test]
fn quoting_and_number_spelling_are_no_clash() {
    let bare = standard("0.61", "");
    let spelt = library(&format!("{}{}{}", UNITS, TEMPLATE, gpio("\"0.610\"", "")));
    for (first, second) in [(&bare, &spelt), (&spelt, &bare)] {
        let (result, clashes) = merged(first, second, None);
        assert!(clashes.is_empty(), "{:?}", clashes);
        same(&result, first);
    }
    let close = library(&format!("{}{}{}", UNITS, TEMPLATE, gpio("0.6100001", "")));
    assert!(refused(&bare, &close, None).contains("capacitance : 0.61 against capacitance : 0.6100001"));
}
