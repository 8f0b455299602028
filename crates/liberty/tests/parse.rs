use liberty::{parse_str, write, Group, Item, ParseError, Value};

fn parse(text: &str) -> Group {
    parse_str(text, "case.lib").unwrap_or_else(|error| panic!("{}", error))
}

fn fails(text: &str) -> ParseError {
    parse_str(text, "case.lib").expect_err("text must not parse")
}

const SAMPLE: &str = r#"/* leading comment */
library ("demo") {
	define(three_state_pullup_res,library,string);
	technology("cmos");
	delay_model : "table_lookup";  // trailing comment
	default_max_transition : 1.500000;
	capacitive_load_unit(1.000000, \
	  "pf");
	voltage_map("VSS",0.000000);
	type (demo_bus) {
		base_type : array;
		downto : true;
	}
	cell ("pad") {
		cell_leakage_power : 5.4e-3;
		bus (dm) {
			bus_type : demo_bus;
		}
		pin ("A") {
			timing () {
				timing_type : non_seq_setup_rising;
				rise_constraint (scalar) {
					values ("5.0");
				}
				cell_rise ("tmpl") {
					index_1("0.01, 0.5");
					values("1, 2", \
					  "3, 4");
				}
			}
		}
	}
}
"#;

fn simple<'a>(group: &'a Group, name: &str) -> &'a Value {
    group.simple(name).unwrap_or_else(|| panic!("{} missing", name))
}

// ACCEPTED TEXT

#[test]
fn sample_items_in_order() {
    let library = parse(SAMPLE);
    assert_eq!(library.kind, "library");
    assert_eq!(library.name(), Some("demo"));
    assert_eq!(library.line, 2);
    let kinds: Vec<String> = library
        .items
        .iter()
        .map(|item| match item {
            Item::Simple(simple) => format!("simple {} @{}", simple.name, simple.line),
            Item::Complex(complex) => format!("complex {} @{}", complex.name, complex.line),
            Item::Group(group) => format!("group {} @{}", group.kind, group.line),
        })
        .collect();
    assert_eq!(
        kinds,
        [
            "complex define @3",
            "complex technology @4",
            "simple delay_model @5",
            "simple default_max_transition @6",
            "complex capacitive_load_unit @7",
            "complex voltage_map @9",
            "group type @10",
            "group cell @14",
        ]
    );
}

#[test]
fn values_keep_their_text() {
    let library = parse(SAMPLE);
    let define = library.complex("define").expect("define");
    let texts: Vec<&str> = define.values.iter().map(|value| value.text.as_str()).collect();
    assert_eq!(texts, ["three_state_pullup_res", "library", "string"]);
    assert!(define.values.iter().all(|value| !value.quoted));

    let model = simple(&library, "delay_model");
    assert_eq!((model.text.as_str(), model.quoted, model.number), ("table_lookup", true, None));
    let transition = simple(&library, "default_max_transition");
    assert_eq!((transition.text.as_str(), transition.quoted), ("1.500000", false));
    assert_eq!(transition.number, Some(1.5));

    let load = library.complex("capacitive_load_unit").expect("load unit");
    assert_eq!(load.values[0].text, "1.000000");
    assert_eq!((load.values[1].text.as_str(), load.values[1].quoted), ("pf", true));

    let cell = library.group("cell", "pad").expect("cell");
    let leakage = simple(cell, "cell_leakage_power");
    assert_eq!(leakage.text, "5.4e-3");
    assert_eq!(leakage.number, Some(5.4e-3));
    assert_eq!(cell.group("bus", "dm").expect("bus").line, 16);

    let timing = cell.group("pin", "A").expect("pin").groups("timing").next().expect("timing");
    assert!(timing.args.is_empty());
    assert_eq!(simple(timing, "timing_type").text, "non_seq_setup_rising");
    let scalar = timing.groups("rise_constraint").next().expect("constraint");
    assert_eq!(scalar.args, [Value::word("scalar")]);
    let table = timing.groups("cell_rise").next().expect("cell_rise");
    let rows: Vec<&str> =
        table.complex("values").expect("values").values.iter().map(|v| v.text.as_str()).collect();
    assert_eq!(rows, ["1, 2", "3, 4"]);
}

#[test]
fn missing_semicolon_before_line_end_or_brace() {
    let library =
        parse("library (x) {\n\tarea : 1\n\tcell (c) { dont_use : true }\n\tdefine(a, b, c)\n}\n");
    assert_eq!(simple(&library, "area").text, "1");
    assert_eq!(simple(library.group("cell", "c").expect("cell"), "dont_use").text, "true");
    assert_eq!(library.complex("define").expect("define").values.len(), 3);
}

#[test]
fn continuation_with_blanks_and_crlf() {
    let library = parse("library (x) {\r\n\tindex_1(\"1, 2\", \\ \t\r\n\t\"3\");\r\n}\r\n");
    assert_eq!(library.complex("index_1").expect("index").values.len(), 2);
}

#[test]
fn escaped_quote_stays_in_text() {
    let library = parse("library (x) {\n\tnote : \"say \\\"hi\\\"\";\n}\n");
    assert_eq!(simple(&library, "note").text, "say \\\"hi\\\"");
    let again = parse(&write(&library));
    assert_eq!(simple(&again, "note").text, "say \\\"hi\\\"");
}

// REJECTED TEXT

#[test]
fn second_attribute_on_the_same_line_needs_semicolon() {
    let error = fails("library (x) {\n\tarea : 1 dont_use : true;\n}\n");
    assert_eq!((error.line, error.column), (2, 11));
    assert!(error.message.contains("';'"), "{}", error);
}

#[test]
fn unexpected_token_has_position() {
    let error = fails("library (x) {\n\tcell (c) {\n\t\t: area;\n\t}\n}\n");
    assert_eq!(
        error.to_string(),
        "case.lib:3:3: unexpected ':', expected an attribute, a group or '}'"
    );
}

#[test]
fn missing_comma_in_list() {
    let error = fails("library (x) {\n\tdefine(a b);\n}\n");
    assert_eq!((error.line, error.column), (2, 11));
}

#[test]
fn unterminated_comment() {
    let error = fails("library (x) {\n  /* open\n}\n");
    assert_eq!((error.line, error.column, error.message.as_str()), (2, 3, "unterminated comment"));
}

#[test]
fn stray_backslash() {
    let error = fails("library (x) {\n\tarea : 1; \\ x\n}\n");
    assert_eq!((error.line, error.column), (2, 12));
}

#[test]
fn unterminated_string_at_end_of_file() {
    let error = fails("library (x) {\n\tname : \"abc");
    assert_eq!((error.line, error.column, error.message.as_str()), (2, 9, "unterminated string"));
}

#[test]
fn empty_and_foreign_files() {
    assert_eq!(fails("  /* nothing */\n").message, "empty file, expected a library group");
    let error = fails("cell (c) {\n}\n");
    assert_eq!((error.line, error.column), (1, 1));
}

#[test]
fn truncated_inside_list() {
    let error = fails("library (x) {\n\tdefine(a, b");
    assert_eq!((error.line, error.column), (2, 13));
    assert!(error.message.starts_with("truncated file"), "{}", error);
}

#[test]
fn extra_items_after_library() {
    let error = fails("library (x) {\n}\ncell (c) {\n}\n");
    assert_eq!((error.line, error.column), (3, 1));
}

#[test]
fn expression_value_on_one_line() {
    let library = parse("library (x) {\n\tvil : 0.3 * VDDIO ;\n\tvih : 0.7*VDDIO\n\tarea : 1;\n}\n");
    let vil = simple(&library, "vil");
    assert_eq!((vil.text.as_str(), vil.quoted, vil.number), ("0.3 * VDDIO", false, None));
    assert_eq!((vil.line, vil.column), (2, 8));
    assert_eq!(simple(&library, "vih").text, "0.7*VDDIO");
    assert_eq!(simple(&library, "area").text, "1");

    let again = parse(&write(&library));
    assert_eq!(simple(&again, "vil").text, "0.3 * VDDIO");
    assert_eq!(liberty::first_difference(&library, &again), None);
}
