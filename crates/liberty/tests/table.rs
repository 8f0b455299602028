use liberty::{parse_str, table_from_group, table_to_group, write, Group, Table};

const LIBRARY: &str = r#"library (t) {
	lu_table_template ("del_3_2") {
		variable_1 : "input_net_transition";
		index_1("1, 2, 3");
		variable_2 : "total_output_net_capacitance";
		index_2("10, 20");
	}
	power_lut_template ("power_3") {
		variable_1 : "input_transition_time";
		index_1("0.1, 0.2, 0.4");
	}
	lu_table_template ("no_index_2") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
	}
}
"#;

fn library() -> Group {
    parse_str(LIBRARY, "lib.lib").unwrap_or_else(|error| panic!("{}", error))
}

/// Parses one table group written inside a cell so that lines are realistic.
fn table_group(body: &str) -> Group {
    let text = format!("library (t) {{\n{}\n}}\n", body);
    let wrapper = parse_str(&text, "table.lib").unwrap_or_else(|error| panic!("{}", error));
    let group = wrapper.all_groups().next().expect("table group").clone();
    group
}

fn read(body: &str) -> anyhow::Result<Table> {
    table_from_group(&table_group(body), &library())
}

fn error(body: &str) -> String {
    format!("{:#}", read(body).expect_err("table must be rejected"))
}

// TEMPLATE FALLBACK

#[test]
fn both_indexes_from_template() {
    let table = read("cell_rise (\"del_3_2\") {\n values(\"1, 2\", \"3, 4\", \"5, 6\");\n}")
        .expect("table");
    assert_eq!(table.index_1, [1.0, 2.0, 3.0]);
    assert_eq!(table.index_2, [10.0, 20.0]);
    assert_eq!(table.values, [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]);
}

#[test]
fn own_index_1_and_template_index_2() {
    let table =
        read("cell_rise (\"del_3_2\") {\n index_1(\"0.5, 0.7\");\n values(\"1, 2\", \"3, 4\");\n}")
            .expect("table");
    assert_eq!(table.index_1, [0.5, 0.7]);
    assert_eq!(table.index_2, [10.0, 20.0]);
    assert_eq!(table.values, [[1.0, 2.0], [3.0, 4.0]]);
}

#[test]
fn own_indexes_override_template() {
    let table =
        read("cell_rise (\"del_3_2\") {\n index_1(\"4\");\n index_2(\"7, 8, 9\");\n values(\"1, 2, 3\");\n}").expect("table");
    assert_eq!(table.index_1, [4.0]);
    assert_eq!(table.index_2, [7.0, 8.0, 9.0]);
    assert_eq!(table.values, [[1.0, 2.0, 3.0]]);
}

#[test]
fn one_dimensional_is_a_column() {
    let table = read("rise_power (\"power_3\") {\n values(\"7, 8, 9\");\n}").expect("table");
    assert_eq!(table.index_1, [0.1, 0.2, 0.4]);
    assert!(table.index_2.is_empty());
    assert_eq!(table.values, [[7.0], [8.0], [9.0]]);
}

#[test]
fn scalar_is_one_by_one() {
    let table = read("rise_constraint (scalar) {\n values(\"5.0\");\n}").expect("table");
    assert!(table.is_scalar());
    assert_eq!(table.values, [[5.0]]);
}

// SHAPE ERRORS

#[test]
fn row_of_wrong_length() {
    let message =
        error("cell_rise (\"del_3_2\") {\n values(\"1, 2\", \\\n \"3, 4, 5\", \\\n \"6, 7\");\n}");
    assert_eq!(message, "line 3: cell_rise value row 2 has 3 entries, index_2 has 2");
    let short = error("cell_rise (\"del_3_2\") {\n values(\"1, 2\", \"3\", \"6, 7\");\n}");
    assert_eq!(short, "line 3: cell_rise value row 2 has 1 entries, index_2 has 2");
}

#[test]
fn wrong_row_count() {
    let message = error("cell_rise (\"del_3_2\") {\n values(\"1, 2\", \"3, 4\");\n}");
    assert_eq!(message, "line 3: cell_rise has 2 value rows, index_1 has 3 entries");
}

#[test]
fn one_dimensional_wrong_length_or_rows() {
    assert!(
        error("rise_power (\"power_3\") {\n values(\"7, 8\");\n}").contains("one row of 3 entries")
    );
    assert!(error("rise_power (\"power_3\") {\n values(\"7\", \"8\", \"9\");\n}")
        .contains("one row of 3 entries"));
}

#[test]
fn scalar_with_two_values_or_an_index() {
    assert!(error("rise_constraint (scalar) {\n values(\"5.0, 6.0\");\n}")
        .contains("exactly one value"));
    assert!(error("rise_constraint (scalar) {\n index_1(\"1\");\n values(\"5.0\");\n}")
        .contains("must not have index_1"));
}

#[test]
fn garbled_entry() {
    let message = error("cell_rise (\"del_3_2\") {\n values(\"1, 2\", \"3, x\", \"5, 6\");\n}");
    assert_eq!(message, "line 3: values entry 'x' is not a number");
    let empty = error("cell_rise (\"del_3_2\") {\n index_1(\"1, , 3\");\n values(\"1, 2\", \"3, 4\", \"5, 6\");\n}");
    assert_eq!(empty, "line 3: index_1 entry '' is not a number");
}

#[test]
fn index_must_rise() {
    let rising = read(
        "cell_rise (\"del_3_2\") {\n index_1(\"1, 1.000001\");\n values(\"1, 2\", \"3, 4\");\n}",
    );
    assert!(rising.is_ok());
    let equal =
        error("cell_rise (\"del_3_2\") {\n index_1(\"1, 1\");\n values(\"1, 2\", \"3, 4\");\n}");
    assert!(equal.contains("index_1 is not strictly rising (1.0 then 1.0)"), "{}", equal);
    let falling = error(
        "cell_rise (\"del_3_2\") {\n index_1(\"1.000001, 1\");\n values(\"1, 2\", \"3, 4\");\n}",
    );
    assert!(falling.contains("index_1 is not strictly rising"), "{}", falling);
}

#[test]
fn missing_parts() {
    assert!(error("cell_rise (\"nowhere\") {\n values(\"1\");\n}")
        .contains("template 'nowhere' is not defined"));
    assert!(error("cell_rise (\"del_3_2\") {\n index_1(\"1, 2, 3\");\n}").contains("has no values"));
    assert!(error("cell_rise () {\n values(\"1\");\n}").contains("names no template"));
    let no_index_2 = error("cell_rise (\"no_index_2\") {\n values(\"1, 2\", \"3, 4\");\n}");
    assert!(no_index_2.contains("declares variable_2 without one"), "{}", no_index_2);
}

#[test]
fn index_given_twice() {
    let message = error(
        "cell_rise (\"del_3_2\") {\n index_1(\"1\");\n index_1(\"2\");\n values(\"1, 2\");\n}",
    );
    assert_eq!(message, "line 4: index_1 given twice in cell_rise (first at line 3)");
}

#[test]
fn three_dimensional_rejected() {
    let message = error("vector (\"del_3_2\") {\n index_1(\"1\");\n index_2(\"1\");\n index_3(\"1, 2\");\n values(\"1, 2\");\n}");
    assert!(message.contains("three-dimensional"), "{}", message);
}

#[test]
fn template_defined_twice() {
    let text = "library (t) {\n lu_table_template (a) {\n  index_1(\"1\");\n }\n power_lut_template (a) {\n  index_1(\"2\");\n }\n}\n";
    let library = parse_str(text, "lib.lib").expect("library");
    let group = table_group("cell_rise (a) {\n values(\"1\");\n}");
    let message =
        format!("{:#}", table_from_group(&group, &library).expect_err("ambiguous template"));
    assert!(message.contains("defined twice (lines 2 and 5)"), "{}", message);
}

// WRITE

#[test]
fn two_dimensional_group_text() {
    let table = Table {
        index_1: vec![0.01, 0.5],
        index_2: vec![0.001, 0.25, 1.5],
        values: vec![vec![1.0, 2.5, -3.0], vec![4.0, 5e-12, 6.0]],
    };
    let group = table_to_group("cell_fall", "del_3_2", &table);
    let mut holder = Group::new("library", Vec::new());
    holder.push_group(group.clone());
    let text = write(&holder);
    let expected = concat!(
        "library () {\n",
        "\tcell_fall (\"del_3_2\") {\n",
        "\t\tindex_1(\"0.01, 0.5\");\n",
        "\t\tindex_2(\"0.001, 0.25, 1.5\");\n",
        "\t\tvalues(\"1.0, 2.5, -3.0\", \\\n",
        "\t\t\t\"4.0, 5e-12, 6.0\");\n",
        "\t}\n",
        "}\n"
    );
    assert_eq!(text, expected);
    assert_eq!(table_from_group(&group, &library()).expect("rewritten"), table);
}

#[test]
fn one_dimensional_and_scalar_round_trip() {
    let column = Table {
        index_1: vec![0.1, 0.3],
        index_2: Vec::new(),
        values: vec![vec![7.5], vec![-1.25]],
    };
    let group = table_to_group("rise_power", "power_3", &column);
    assert_eq!(group.complex("values").expect("values").values.len(), 1);
    assert_eq!(table_from_group(&group, &library()).expect("column"), column);

    let single = Table { index_1: Vec::new(), index_2: Vec::new(), values: vec![vec![5.0]] };
    let group = table_to_group("rise_constraint", "scalar", &single);
    assert!(!group.args[0].quoted);
    assert!(group.complex("index_1").is_none());
    assert_eq!(table_from_group(&group, &library()).expect("scalar"), single);
}

#[test]
#[should_panic(expected = "value row 2 has 1 entries, expected 2")]
fn ragged_table_is_not_written() {
    let table = Table {
        index_1: vec![1.0, 2.0],
        index_2: vec![1.0, 2.0],
        values: vec![vec![1.0, 2.0], vec![3.0]],
    };
    table_to_group("cell_rise", "del_3_2", &table);
}

#[test]
fn shape_check_limits() {
    let good =
        Table { index_1: vec![1.0, 2.0], index_2: Vec::new(), values: vec![vec![1.0], vec![2.0]] };
    assert!(good.check_shape().is_ok());
    let extra_row = Table { values: vec![vec![1.0], vec![2.0], vec![3.0]], ..good.clone() };
    assert!(extra_row.check_shape().is_err());
    let wide = Table { values: vec![vec![1.0, 0.0], vec![2.0, 0.0]], ..good.clone() };
    assert!(wide.check_shape().is_err());
    let orphan = Table { index_1: Vec::new(), index_2: vec![1.0], values: vec![vec![1.0]] };
    assert!(orphan.check_shape().is_err());
}
