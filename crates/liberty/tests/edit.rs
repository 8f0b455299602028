use liberty::edit::{delete, set, split_assignment, EditPath, Selector};
use liberty::{parse_checked, write, Group, Item};

const LIBRARY: &str = r#"library (edit_case) {
	time_unit : "1ns";
	capacitive_load_unit(1, pf);
	zstate_leak_threshold_pct : "0.1";
	default_operating_conditions : "tt_tt_1p80v_x_3p30v_025C";
	default_operating_conditions : "tt_025C_1v80_3v30_0y";
	lu_table_template (delay) {
		variable_1 : input_net_transition;
		index_1("0.01, 0.5");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		area : 15000.0;
		pin (OUT) {
			direction : input;
			capacitance : 0.0112044;
		}
		pin (IN) {
			direction : output;
			function : PAD;
		}
		pin (PAD) {
			direction : "inout";
			function : "(OUT)";
			capacitance : 0.611371;
			timing () {
				related_pin : "OUT";
				when : "!OE_N & DM[2]";
				cell_rise (delay) {
					values("2.21339, 2.64754");
				}
			}
			timing () {
				related_pin : "OUT";
				when : "!OE_N & !DM[2]";
				cell_rise (delay) {
					values("2.27492, 2.68586");
				}
			}
		}
	}
}
"#;

const PAD: &str = "cell(sky130_fd_io__top_gpiov2)/pin(PAD)";

fn library() -> Group {
    parse_checked(LIBRARY, "edit_case.lib").unwrap_or_else(|error| panic!("{}", error))
}

fn path(text: &str) -> EditPath {
    EditPath::parse(text).unwrap_or_else(|error| panic!("{:#}", error))
}

fn set_ok(library: &mut Group, text: &str, value: &str) {
    set(library, &path(text), value).unwrap_or_else(|error| panic!("{:#}", error));
}

fn set_error(text: &str, value: &str) -> String {
    let mut library = library();
    let error = set(&mut library, &path(text), value).expect_err("set must be refused");
    format!("{:#}", error)
}

fn reread(library: &Group) -> Group {
    parse_checked(&write(library), "edited.lib").unwrap_or_else(|error| panic!("{}", error))
}

fn pad(library: &Group) -> &Group {
    library
        .group("cell", "sky130_fd_io__top_gpiov2")
        .and_then(|cell| cell.group("pin", "PAD"))
        .expect("pin PAD")
}

fn out(library: &Group) -> &Group {
    library
        .group("cell", "sky130_fd_io__top_gpiov2")
        .and_then(|cell| cell.group("pin", "OUT"))
        .expect("pin OUT")
}

fn whens(pin: &Group) -> Vec<String> {
    pin.groups("timing")
        .map(|timing| timing.simple("when").expect("when").text.clone())
        .collect()
}

fn first_row(timing: &Group) -> String {
    let table = timing.groups("cell_rise").next().expect("cell_rise");
    table.complex("values").expect("values").values[0].text.clone()
}

// NUMBERS

#[test]
fn number_needing_seventeen_digits_keeps_its_bits() {
    let wanted: f64 = 0.1 + 0.2;
    let mut library = library();
    set_ok(&mut library, &format!("{}/capacitance", PAD), &format!("{}", wanted));

    let again = reread(&library);
    let value = pad(&again).simple("capacitance").expect("capacitance");
    assert_eq!(value.text, "0.30000000000000004");
    assert_eq!(value.number.expect("number").to_bits(), wanted.to_bits());
}

#[test]
fn numbers_at_each_side_of_the_exponent_limits() {
    let cases = [
        (1e-4_f64, "0.0001"),
        (9.999999999999999e-5, "9.999999999999999e-5"),
        (999999999999999.9, "999999999999999.9"),
        (1e15, "1e15"),
        (-0.0, "-0.0"),
    ];
    // fanout_load takes any number, the sign of zero included
    for (wanted, text) in cases {
        let mut library = library();
        set_ok(&mut library, &format!("{}/fanout_load", PAD), &format!("{:e}", wanted));
        let again = reread(&library);
        let value = pad(&again).simple("fanout_load").expect("fanout_load");
        assert_eq!(value.text, text);
        assert_eq!(value.number.expect("number").to_bits(), wanted.to_bits(), "{}", text);
    }
}

#[test]
fn surplus_digits_print_shortest() {
    let mut library = library();
    set_ok(&mut library, &format!("{}/capacitance", PAD), "0.61137100000000000000001");
    assert_eq!(pad(&library).simple("capacitance").expect("capacitance").text, "0.611371");
}

#[test]
fn number_out_of_range_is_refused() {
    let message = set_error(&format!("{}/capacitance", PAD), "1e400");
    assert!(message.contains("not a finite number"), "{}", message);
}

// QUOTING

#[test]
fn set_keeps_quoting_of_replaced_value() {
    let mut library = library();
    set_ok(&mut library, &format!("{}/direction", PAD), "output");
    set_ok(&mut library, "cell(sky130_fd_io__top_gpiov2)/pin(OUT)/direction", "output");
    set_ok(&mut library, "zstate_leak_threshold_pct", "0.2");

    let again = reread(&library);
    let quoted = pad(&again).simple("direction").expect("direction");
    assert_eq!((quoted.text.as_str(), quoted.quoted), ("output", true));
    let bare = out(&again).simple("direction").expect("direction");
    assert_eq!((bare.text.as_str(), bare.quoted), ("output", false));
    let threshold = again.simple("zstate_leak_threshold_pct").expect("threshold");
    assert_eq!((threshold.text.as_str(), threshold.quoted), ("0.2", true));
}

#[test]
fn value_that_cannot_stay_bare_is_quoted() {
    let mut library = library();
    set_ok(&mut library, "cell(sky130_fd_io__top_gpiov2)/pin(IN)/function", "PAD&!(INP_DIS)");
    set_ok(&mut library, "cell(sky130_fd_io__top_gpiov2)/pin(OUT)/direction", "in out");

    let again = reread(&library);
    let cell = again.group("cell", "sky130_fd_io__top_gpiov2").expect("cell");
    let function = cell.group("pin", "IN").and_then(|pin| pin.simple("function")).expect("function");
    assert_eq!((function.text.as_str(), function.quoted), ("PAD&!(INP_DIS)", true));
    let direction = out(&again).simple("direction").expect("direction");
    assert_eq!((direction.text.as_str(), direction.quoted), ("in out", true));
}

#[test]
fn garbled_value_is_refused() {
    for value in ["", "  ", "\"", "in\"out", "\"in\"out\""] {
        let message = set_error(&format!("{}/direction", PAD), value);
        assert!(message.contains("value"), "{:?}: {}", value, message);
    }
}

// NEW AND COMPLEX ATTRIBUTES

#[test]
fn new_attribute_goes_last_in_its_group() {
    let mut library = library();
    set_ok(&mut library, "cell(sky130_fd_io__top_gpiov2)/pin(OUT)/max_transition", "1.5");
    set_ok(&mut library, "cell(sky130_fd_io__top_gpiov2)/pin(OUT)/function", "!OE_N & SLOW");

    let again = reread(&library);
    let last: Vec<String> = out(&again)
        .items
        .iter()
        .rev()
        .take(2)
        .map(|item| match item {
            Item::Simple(simple) => format!("{} : {}", simple.name, simple.value),
            _ => panic!("expected simple attributes last"),
        })
        .collect();
    assert_eq!(last, ["function : \"!OE_N & SLOW\"", "max_transition : 1.5"]);
}

#[test]
fn complex_attribute_in_parentheses() {
    let mut library = library();
    set_ok(&mut library, "capacitive_load_unit", "(1, ff)");
    set_ok(&mut library, "lu_table_template(delay)/index_1", "(\"0.01, 0.5\")");
    set_ok(&mut library, &format!("{}/timing[2]/cell_rise(delay)/values", PAD), "(\"3.1, 3.2\")");

    let again = reread(&library);
    let unit = again.complex("capacitive_load_unit").expect("capacitive_load_unit");
    let texts: Vec<&str> = unit.values.iter().map(|value| value.text.as_str()).collect();
    assert_eq!(texts, ["1", "ff"]);
    let timing = pad(&again).groups("timing").nth(1).expect("second timing");
    assert_eq!(first_row(timing), "3.1, 3.2");
}

#[test]
fn new_complex_attribute_is_appended() {
    let mut library = library();
    set_ok(&mut library, "cell(sky130_fd_io__top_gpiov2)/pin(OUT)/pin_opposite", "(OUT, PAD)");
    let again = reread(&library);
    let opposite = out(&again).complex("pin_opposite").expect("pin_opposite");
    assert_eq!(opposite.values.len(), 2);
}

#[test]
fn simple_and_complex_forms_are_not_swapped() {
    let message = set_error("capacitive_load_unit", "1");
    assert!(message.contains("complex attribute"), "{}", message);
    let message = set_error(&format!("{}/capacitance", PAD), "(1, 2)");
    assert!(message.contains("simple attribute"), "{}", message);
}

#[test]
fn set_on_group_is_refused() {
    let message = set_error(PAD, "1.0");
    assert!(message.contains("names a group"), "{}", message);
    let message = set_error(&format!("{}/timing[1]", PAD), "1.0");
    assert!(message.contains("is a group"), "{}", message);
}

// SELECTORS

#[test]
fn ordinal_selector_counts_from_one() {
    let mut library = library();
    let count = delete(&mut library, &path(&format!("{}/timing[2]", PAD))).expect("delete");
    assert_eq!(count, 1);
    assert_eq!(whens(pad(&library)), ["!OE_N & DM[2]"]);

    let mut library = self::library();
    delete(&mut library, &path(&format!("{}/timing[1]", PAD))).expect("delete");
    assert_eq!(whens(pad(&library)), ["!OE_N & !DM[2]"]);
}

#[test]
fn ordinal_just_past_the_count_is_refused() {
    let message = set_error(&format!("{}/timing[3]/when", PAD), "\"!OE_N\"");
    assert!(message.contains("has 2 matches, no number 3"), "{}", message);
}

#[test]
fn selector_by_quoted_when_with_brackets() {
    let mut library = library();
    set_ok(
        &mut library,
        &format!("{}/timing[when=\"!OE_N & !DM[2]\"]/cell_rise(delay)/values", PAD),
        "(\"3.1, 3.2\")",
    );
    let rows: Vec<String> = pad(&library).groups("timing").map(first_row).collect();
    assert_eq!(rows, ["2.21339, 2.64754", "3.1, 3.2"]);

    let mut library = self::library();
    delete(&mut library, &path(&format!("{}/timing[when=\"!OE_N & DM[2]\"]", PAD))).expect("delete");
    assert_eq!(whens(pad(&library)), ["!OE_N & !DM[2]"]);
}

#[test]
fn selector_that_matches_nothing_adds_nothing() {
    let message = set_error(&format!("{}/timing[when=\"!OE_N & DM[1]\"]", PAD), "1.0");
    assert!(message.contains("nothing matches"), "{}", message);
    let message = set_error(&format!("{}/capacitance[when=\"!OE_N\"]", PAD), "1.0");
    assert!(message.contains("nothing matches"), "{}", message);
    let message = set_error(&format!("{}/max_transition[*]", PAD), "1.0");
    assert!(message.contains("nothing matches"), "{}", message);
}

#[test]
fn every_selector_on_the_last_step() {
    let mut library = library();
    set_ok(&mut library, "default_operating_conditions[*]", "tt_025C_1v80_3v30_0y");
    let names: Vec<&str> = library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Simple(simple) if simple.name == "default_operating_conditions" => {
                Some(simple.value.text.as_str())
            }
            _ => None,
        })
        .collect();
    assert_eq!(names, ["tt_025C_1v80_3v30_0y", "tt_025C_1v80_3v30_0y"]);

    let count = delete(&mut library, &path(&format!("{}/timing[*]", PAD))).expect("delete");
    assert_eq!(count, 2);
    assert!(whens(pad(&library)).is_empty());
}

#[test]
fn every_selector_before_the_last_step_is_refused() {
    let message = set_error(&format!("{}/timing[*]/when", PAD), "\"!OE_N\"");
    assert!(message.contains("only be used on the last step"), "{}", message);
}

#[test]
fn ambiguous_path_is_refused() {
    let message = set_error(&format!("{}/timing/when", PAD), "\"!OE_N\"");
    assert!(message.contains("matches 2 items"), "{}", message);
    let message = set_error("default_operating_conditions", "tt_025C_1v80_3v30_0y");
    assert!(message.contains("matches 2 items"), "{}", message);
    let mut library = library();
    let error = delete(&mut library, &path(&format!("{}/timing", PAD))).expect_err("ambiguous");
    assert!(format!("{:#}", error).contains("matches 2 items"), "{:#}", error);
}

#[test]
fn path_that_matches_nothing_is_refused() {
    let message = set_error("cell(sky130_fd_io__top_gpiov2)/pin(IN_H)/capacitance", "0.01");
    assert!(message.contains("no group matches 'pin(IN_H)'"), "{}", message);
    let message = set_error("cell(nokit)/pin(PAD)/capacitance", "0.01");
    assert!(message.contains("no group matches 'cell(nokit)'"), "{}", message);

    let mut library = library();
    let error = delete(&mut library, &path(&format!("{}/max_transition", PAD))).expect_err("absent");
    assert!(format!("{:#}", error).contains("nothing matches 'max_transition'"), "{:#}", error);
    assert_eq!(library, self::library());
}

#[test]
fn garbled_paths_are_refused() {
    for text in [
        "",
        "cell(sky130_fd_io__top_gpiov2/pin(PAD)",
        "cell(sky130_fd_io__top_gpiov2))/pin(PAD)",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)/timing[0]",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)/timing[x]",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)/timing[1",
        "cell(sky130_fd_io__top_gpiov2)//capacitance",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)/",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)x/capacitance",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)/timing[1]x",
        "cell(sky130_fd_io__top_gpiov2)/pin PAD/capacitance",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)/timing[when=\"!OE_N]",
    ] {
        assert!(EditPath::parse(text).is_err(), "{:?} must be refused", text);
    }
}

// DELETE

#[test]
fn delete_group_and_attribute() {
    let mut library = library();
    let count = delete(&mut library, &path("cell(sky130_fd_io__top_gpiov2)/pin(OUT)")).expect("delete");
    assert_eq!(count, 1);
    let count = delete(&mut library, &path(&format!("{}/capacitance", PAD))).expect("delete");
    assert_eq!(count, 1);

    let again = reread(&library);
    let cell = again.group("cell", "sky130_fd_io__top_gpiov2").expect("cell");
    assert!(cell.group("pin", "OUT").is_none());
    assert!(pad(&again).simple("capacitance").is_none());
    assert_eq!(pad(&again).simple("direction").expect("direction").text, "inout");
}

// ASSIGNMENT TEXT

#[test]
fn assignment_splits_outside_selectors() {
    let (target, value) =
        split_assignment(&format!("{}/timing[when=\"!OE_N & DM[2]\"]/related_pin=SLOW", PAD))
            .expect("split");
    assert_eq!(value, "SLOW");
    assert_eq!(target.steps.len(), 4);
    assert_eq!(
        target.steps[2].selectors,
        [Selector::Attribute("when".to_string(), "!OE_N & DM[2]".to_string())]
    );

    let assignment = format!("{}/timing[1]/sdf_cond=\"OE_N==1'b0\"", PAD);
    let (target, value) = split_assignment(&assignment).expect("split");
    assert_eq!(value, "\"OE_N==1'b0\"");
    let mut library = library();
    set(&mut library, &target, &value).expect("set");
    let timing = pad(&library).groups("timing").next().expect("timing");
    assert_eq!(timing.simple("sdf_cond").expect("sdf_cond").text, "OE_N==1'b0");
}

#[test]
fn garbled_assignment_is_refused() {
    for text in [
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)/capacitance",
        "=0.5",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD/capacitance=0.5",
        "cell(sky130_fd_io__top_gpiov2)/pin(PAD)/timing[when=\"!OE_N]/when=x",
    ] {
        assert!(split_assignment(text).is_err(), "{:?} must be refused", text);
    }
}

#[test]
fn whole_number_keeps_its_text() {
    let mut library = library();
    set_ok(&mut library, "cell(sky130_fd_io__top_gpiov2)/area", "16000");
    set_ok(&mut library, &format!("{}/bit_width", PAD), "-4");
    let again = reread(&library);
    let cell = again.group("cell", "sky130_fd_io__top_gpiov2").expect("cell");
    assert_eq!((cell.simple("area").expect("area").text.as_str(), cell.simple("area").expect("area").number), ("16000", Some(16000.0)));
    assert_eq!(pad(&again).simple("bit_width").expect("bit_width").text, "-4");

    // past 2^53 a whole number no longer reads back exactly, so it is printed from its f64
    set_ok(&mut library, "cell(sky130_fd_io__top_gpiov2)/area", "12345678901234567890");
    let area = reread(&library).group("cell", "sky130_fd_io__top_gpiov2").expect("cell").simple("area").expect("area").clone();
    assert_eq!(area.text, "1.2345678901234567e19");
}

#[test]
fn selector_ignores_blanks() {
    let mut library = library();
    delete(&mut library, &path(&format!("{}/timing[when=\"!OE_N&!DM[2]\"]", PAD))).expect("delete");
    assert_eq!(whens(pad(&library)), ["!OE_N & DM[2]"]);
    let mut library = self::library();
    delete(&mut library, &path(&format!("{}/timing[when=!OE_N&DM[2]]", PAD))).expect("delete");
    assert_eq!(whens(pad(&library)), ["!OE_N & !DM[2]"]);
}

#[test]
fn set_refuses_a_value_of_the_wrong_kind() {
    let capacitance = format!("{}/capacitance", PAD);
    assert!(set_error(&capacitance, "abc").contains("capacitance takes a number, and 'abc' is not one"));
    assert!(set_error(&capacitance, "-5").contains("capacitance must be greater than zero, not -5"));
    assert!(set_error(&capacitance, "0").contains("greater than zero"));
    assert!(set_error(&format!("{}/max_transition", PAD), "nan").contains("takes a number"));
    assert!(set_error("nom_temperature", "warm").contains("nom_temperature takes a number"));
    let mut edited = library();
    set_ok(&mut edited, &capacitance, "1e-6");
    set_ok(&mut edited, "nom_temperature", "-40");
    // an attribute of no known kind takes any value
    set_ok(&mut edited, &format!("{}/function", PAD), "abc");
    reread(&edited);
}
