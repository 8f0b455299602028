use std::path::PathBuf;

use liberty::parse_file;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/liberty").join(name)
}

fn failure(name: &str) -> (String, String) {
    let path = case(name);
    assert!(path.is_file(), "case file {} is missing", path.display());
    let error = parse_file(&path).expect_err("bad case must fail");
    (path.display().to_string(), error.to_string())
}

#[test]
fn unbalanced_brace() {
    let (file, message) = failure("unbalanced_brace.lib");
    assert!(message.starts_with(&format!("{}:10:1: unbalanced '}}'", file)), "{}", message);
}

#[test]
fn unterminated_string() {
    let (file, message) = failure("unterminated_string.lib");
    assert_eq!(message, format!("{}:6:24: unterminated string", file));
}

#[test]
fn truncated_file() {
    let (file, message) = failure("truncated.lib");
    assert!(message.starts_with(&format!("{}:8:19: truncated file", file)), "{}", message);
}

#[test]
fn missing_file() {
    let error = parse_file(&case("absent.lib")).expect_err("missing file must fail");
    assert!(error.to_string().contains("absent.lib"), "{}", error);
}

#[test]
fn values_row_of_the_wrong_length() {
    let (file, message) = failure("values_row_length.lib");
    assert_eq!(
        message,
        format!(
            "{}:21:7: values row 2 of cell_rise has 2 entries, index_2 of the template at line 8 has 3",
            file
        )
    );
}

#[test]
fn unknown_unit_string() {
    let (file, message) = failure("unknown_unit.lib");
    assert!(
        message.starts_with(&format!("{}:5:28: unknown unit '1kohms' for pulling_resistance_unit", file)),
        "{}",
        message
    );
}

#[test]
fn every_case_has_its_own_message() {
    let names = [
        "unbalanced_brace.lib",
        "unterminated_string.lib",
        "truncated.lib",
        "values_row_length.lib",
        "unknown_unit.lib",
    ];
    let mut messages: Vec<String> =
        names.iter().map(|name| failure(name).1.split(": ").nth(1).expect("message").to_string()).collect();
    messages.sort();
    messages.dedup();
    assert_eq!(messages.len(), names.len(), "{:?}", messages);
}
