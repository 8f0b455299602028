use liberty::{first_difference, parse_str, write, Group, Value};

fn parse(text: &str) -> Group {
    parse_str(text, "case.lib").unwrap_or_else(|error| panic!("{}", error))
}

#[test]
fn layout_of_each_item_kind() {
    let library = parse(
        "library (\"x\") {\n  technology( \"cmos\" ) ;\n  area:1.0\n  cell(c){ values(\"1, 2\",\\\n \"3, 4\"); index_1(\"1\"); }\n}\n",
    );
    let expected = "library (\"x\") {\n\ttechnology(\"cmos\");\n\tarea : 1.0;\n\tcell (c) {\n\t\tvalues(\"1, 2\", \\\n\t\t\t\"3, 4\");\n\t\tindex_1(\"1\");\n\t}\n}\n";
    assert_eq!(write(&library), expected);
}

#[test]
fn edited_number_prints_shortest_text() {
    let mut library = parse("library (x) {\n\tarea : 1.000000;\n}\n");
    library.set_simple("area", Value::number(0.1));
    let again = parse(&write(&library));
    assert_eq!(again.simple("area").expect("area").text, "0.1");
    assert_eq!(again.simple("area").expect("area").number, Some(0.1));
}

#[test]
fn rewrite_matches_first_parse() {
    let text = "library (x) {\n\tdefine(a, b, c);\n\tcell (\"p\") {\n\t\tpin (A) {\n\t\t\tcap : 2e-3;\n\t\t}\n\t}\n}\n";
    let first = parse(text);
    let second = parse(&write(&first));
    assert_eq!(first_difference(&first, &second), None);
}

#[test]
fn difference_names_the_group_path() {
    let first =
        parse("library (x) {\n\tcell (c) {\n\t\tpin (A) {\n\t\t\tcap : 1;\n\t\t}\n\t}\n}\n");
    let second =
        parse("library (x) {\n\tcell (c) {\n\t\tpin (A) {\n\t\t\tcap : 2;\n\t\t}\n\t}\n}\n");
    let difference = first_difference(&first, &second).expect("values differ");
    assert_eq!(difference, "library(x)/cell(c)/pin(A) item 1 (cap : 1 against cap : 2)");
    let reverse = first_difference(&second, &first).expect("values differ");
    assert_eq!(reverse, "library(x)/cell(c)/pin(A) item 1 (cap : 2 against cap : 1)");
}

#[test]
fn difference_in_item_count_both_orders() {
    let short = parse("library (x) {\n\ta : 1;\n}\n");
    let long = parse("library (x) {\n\ta : 1;\n\tb : 2;\n}\n");
    assert_eq!(
        first_difference(&short, &long).expect("count differs"),
        "library(x) has 1 items against 2"
    );
    assert_eq!(
        first_difference(&long, &short).expect("count differs"),
        "library(x) has 2 items against 1"
    );
}

#[test]
fn quoting_is_a_difference() {
    let quoted = parse("library (x) {\n\ta : \"1\";\n}\n");
    let bare = parse("library (x) {\n\ta : 1;\n}\n");
    assert!(first_difference(&quoted, &bare).is_some());
}
