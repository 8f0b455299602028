use liberty::{header_facts, parse_str, Group};

const HEADER: &str = r#"library ("h") {
	voltage_unit : "1V";
	current_unit : "1uA";
	leakage_power_unit : "1pW";
	pulling_resistance_unit : "1ohm";
	time_unit : "1ps";
	capacitive_load_unit(1.000000, "ff");
	input_threshold_pct_rise : 45.0;
	input_threshold_pct_fall : 55.0;
	output_threshold_pct_rise : 40.0;
	output_threshold_pct_fall : 60.0;
	slew_lower_threshold_pct_fall : 10.0;
	slew_lower_threshold_pct_rise : 30.0;
	slew_upper_threshold_pct_fall : 90.0;
	slew_upper_threshold_pct_rise : 70.0;
	slew_derate_from_library : 0.5;
	three_state_pullup_res : "2";
	three_state_pulldn_res : "3";
	zstate_leak_threshold_pct : "0.2";
	voltage_map("VSS", 0.0);
	voltage_map("VDDIO", 3.3);
	voltage_map("VCCD", 1.8);
}
"#;

const SIMPLE_NAMES: [&str; 18] = [
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
    "three_state_pullup_res",
    "three_state_pulldn_res",
    "zstate_leak_threshold_pct",
    "capacitive_load_unit",
];

fn parse(text: &str) -> Group {
    parse_str(text, "header.lib").unwrap_or_else(|error| panic!("{}", error))
}

/// The header with the line for `key` replaced. A key is an attribute name
/// or, for one voltage_map entry, the text up to its supply name.
fn with_line(key: &str, replacement: &str) -> String {
    let matches = |line: &str| {
        let text = line.trim_start();
        if key.contains('(') {
            text.starts_with(key)
        } else {
            text.starts_with(&format!("{} ", key)) || text.starts_with(&format!("{}(", key))
        }
    };
    let mut found = 0;
    let lines: Vec<String> = HEADER
        .lines()
        .map(|line| {
            if matches(line) {
                found += 1;
                replacement.to_string()
            } else {
                line.to_string()
            }
        })
        .collect();
    assert_eq!(found, 1, "{} appears {} times in the header", key, found);
    lines.join("\n")
}

fn error_for(text: &str) -> String {
    format!("{:#}", header_facts(&parse(text)).expect_err("header must be rejected"))
}

#[test]
fn reads_every_fact() {
    let facts = header_facts(&parse(HEADER)).expect("facts");
    assert_eq!((facts.voltage_unit.text.as_str(), facts.voltage_unit.scale), ("1V", 1.0));
    assert_eq!(facts.current_unit.scale, 1e-6);
    assert_eq!(facts.leakage_power_unit.scale, 1e-12);
    assert_eq!(facts.pulling_resistance_unit.scale, 1.0);
    assert_eq!(facts.time_unit.scale, 1e-12);
    assert_eq!(facts.capacitive_load_unit.farads, 1e-15);
    assert_eq!(facts.input_threshold_pct_rise, 45.0);
    assert_eq!(facts.input_threshold_pct_fall, 55.0);
    assert_eq!(facts.output_threshold_pct_rise, 40.0);
    assert_eq!(facts.output_threshold_pct_fall, 60.0);
    assert_eq!(facts.slew_lower_threshold_pct_rise, 30.0);
    assert_eq!(facts.slew_lower_threshold_pct_fall, 10.0);
    assert_eq!(facts.slew_upper_threshold_pct_rise, 70.0);
    assert_eq!(facts.slew_upper_threshold_pct_fall, 90.0);
    assert_eq!(facts.slew_derate_from_library, 0.5);
    assert_eq!(facts.three_state_pullup_res, 2.0);
    assert_eq!(facts.three_state_pulldn_res, 3.0);
    assert_eq!(facts.zstate_leak_threshold_pct, 0.2);
    assert_eq!(
        facts.voltage_map,
        [("VSS".to_string(), 0.0), ("VDDIO".to_string(), 3.3), ("VCCD".to_string(), 1.8)]
    );
    let json = serde_json::to_value(&facts).expect("serialise");
    assert_eq!(json["time_unit"]["text"], "1ps");
}

// MISSING AND GARBLED

#[test]
fn each_missing_attribute_is_named() {
    for name in SIMPLE_NAMES {
        let message = error_for(&with_line(name, ""));
        assert_eq!(message, format!("library attribute {} is missing", name));
    }
    let no_map: String =
        HEADER.lines().filter(|line| !line.contains("voltage_map")).collect::<Vec<_>>().join("\n");
    assert_eq!(error_for(&no_map), "library attribute voltage_map is missing");
}

#[test]
fn each_garbled_attribute_is_named() {
    for name in SIMPLE_NAMES {
        let garbled = if name == "capacitive_load_unit" {
            format!("\t{}(1, \"pF x\");", name)
        } else {
            format!("\t{} : \"1.5.0kq\";", name)
        };
        let message = error_for(&with_line(name, &garbled));
        assert!(message.starts_with(&format!("library attribute {} ", name)), "{}", message);
    }
    let map = with_line("voltage_map(\"VCCD\"", "\tvoltage_map(\"VCCD\", high);");
    assert!(error_for(&map).contains("voltage_map at line 22 has voltage 'high'"));
}

#[test]
fn duplicate_attribute() {
    let text = with_line("time_unit", "\ttime_unit : \"1ps\";\n\ttime_unit : \"1ns\";");
    assert_eq!(error_for(&text), "library attribute time_unit is given twice (lines 6 and 7)");
    let load = with_line(
        "capacitive_load_unit",
        "\tcapacitive_load_unit(1, \"ff\");\n\tcapacitive_load_unit(1, \"pf\");",
    );
    assert!(error_for(&load).contains("capacitive_load_unit is given twice"));
    let map = with_line("voltage_map(\"VCCD\"", "\tvoltage_map(\"VSS\", 0.1);");
    assert!(error_for(&map).contains("voltage_map gives VSS twice"));
}

// UNITS

#[test]
fn unit_strings() {
    let facts =
        header_facts(&parse(&with_line("time_unit", "\ttime_unit : \"10ps\";"))).expect("10ps");
    assert_eq!(facts.time_unit.scale, 10.0 * 1e-12);
    let facts = header_facts(&parse(&with_line("voltage_unit", "\tvoltage_unit : \"100mV\";")))
        .expect("100mV");
    assert_eq!(facts.voltage_unit.scale, 100.0 * 1e-3);
    let facts = header_facts(&parse(&with_line(
        "pulling_resistance_unit",
        "\tpulling_resistance_unit : \"1kohm\";",
    )))
    .expect("1kohm");
    assert_eq!(facts.pulling_resistance_unit.scale, 1e3);

    let cases = [
        ("time_unit", "\"1000ns\"", "multiplier '1000'"),
        ("time_unit", "\"1us\"", "unknown unit '1us'"),
        ("time_unit", "\"ns\"", "multiplier ''"),
        ("time_unit", "\"1\"", "no unit suffix"),
        ("voltage_unit", "\"1ns\"", "unknown unit '1ns'"),
        ("voltage_unit", "\"1v\"", "unknown unit '1v'"),
        ("current_unit", "\"1A\"", "unknown unit '1A'"),
        ("leakage_power_unit", "\"1mW\"", "unknown unit '1mW'"),
        ("pulling_resistance_unit", "\"1Mohm\"", "unknown unit '1Mohm'"),
    ];
    for (name, value, expected) in cases {
        let message = error_for(&with_line(name, &format!("\t{} : {};", name, value)));
        assert!(message.contains(expected) && message.contains(name), "{}: {}", value, message);
    }
}

#[test]
fn capacitive_load_unit_forms() {
    let facts =
        header_facts(&parse(&with_line("capacitive_load_unit", "\tcapacitive_load_unit(2, pf);")))
            .expect("pf");
    assert_eq!(facts.capacitive_load_unit.farads, 2e-12);
    let cases = [
        ("\tcapacitive_load_unit(1, \"nf\");", "unknown unit 'nf'"),
        ("\tcapacitive_load_unit(1, \"pF\");", "unknown unit 'pF'"),
        ("\tcapacitive_load_unit(\"pf\");", "must have a value and a unit"),
        ("\tcapacitive_load_unit(1, \"pf\", 2);", "must have a value and a unit"),
        ("\tcapacitive_load_unit(0, \"pf\");", "not a positive number"),
    ];
    for (line, expected) in cases {
        let message = error_for(&with_line("capacitive_load_unit", line));
        assert!(message.contains(expected), "{}: {}", line, message);
    }
}

// LIMITS

#[test]
fn percent_limits() {
    for (value, accepted) in [("0.0", true), ("-0.001", false), ("100.0", true), ("100.001", false)]
    {
        let text = with_line(
            "slew_upper_threshold_pct_rise",
            &format!("\tslew_upper_threshold_pct_rise : {};", value),
        );
        let result = header_facts(&parse(&text));
        assert_eq!(result.is_ok(), accepted, "{}", value);
    }
    let message = error_for(&with_line(
        "zstate_leak_threshold_pct",
        "\tzstate_leak_threshold_pct : \"100.5\";",
    ));
    assert_eq!(
        message,
        "library attribute zstate_leak_threshold_pct is 100.5, outside 0 to 100 percent"
    );
}

#[test]
fn positive_limits() {
    for name in ["three_state_pullup_res", "three_state_pulldn_res", "slew_derate_from_library"] {
        let zero = error_for(&with_line(name, &format!("\t{} : 0;", name)));
        assert_eq!(zero, format!("library attribute {} is 0, must be above zero", name));
        let small = with_line(name, &format!("\t{} : 1e-9;", name));
        assert!(header_facts(&parse(&small)).is_ok(), "{}", name);
    }
}

#[test]
fn not_a_library() {
    let text = HEADER.replacen("library", "cell", 1);
    let wrapped = format!("library (w) {{\n{}\n}}\n", text);
    let library = parse(&wrapped);
    let cell = library.all_groups().next().expect("cell").clone();
    assert!(format!("{:#}", header_facts(&cell).expect_err("cell group")).contains("found cell"));
}
