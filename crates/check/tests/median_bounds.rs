use std::path::PathBuf;

use check::median::{load_bounds, parse_bounds, Bounds, WiderBound};

fn repository(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..").join(relative)
}

fn refused(text: &str, expected: &str) {
    let error = parse_bounds(text, "case.toml").expect_err("bounds should be refused");
    let message = format!("{:#}", error);
    assert!(message.contains(expected), "message '{}' does not mention '{}'", message, expected);
}

fn wider(class: &str, bound_pct: &str, reason: &str) -> String {
    format!(
        "bound_pct = 25\n\n[[wider]]\nclass = \"{}\"\nbound_pct = {}\nreason = \"{}\"\n",
        class, bound_pct, reason
    )
}

// SHIPPED FILE

#[test]
fn shipped_bounds_are_plain_10_with_no_wider_class() {
    let bounds = load_bounds(&repository("config/kit_median.toml")).unwrap();
    assert_eq!(bounds.bound_pct(), 10.0);
    assert!(bounds.wider().is_empty());
    assert_eq!(bounds.for_class("OUT:PAD:combinational"), 10.0);
    assert_eq!(bounds.for_class("PAD:IN:combinational"), 10.0);
}

#[test]
fn schematic_bounds_are_plain_25() {
    let bounds = load_bounds(&repository("config/kit_median_schematic.toml")).unwrap();
    assert_eq!(bounds.bound_pct(), 25.0);
    assert!(bounds.wider().is_empty());
}

// CEILING

#[test]
fn wider_bound_of_51_is_refused() {
    let error = load_bounds(&repository("tests/cases/median/bounds_wider_51.toml")).unwrap_err();
    assert!(format!("{:#}", error).contains("exceeds twice the plain bound"), "{:#}", error);
}

#[test]
fn wider_bound_of_50_with_reason_is_accepted() {
    let bounds = load_bounds(&repository("tests/cases/median/bounds_wider_50.toml")).unwrap();
    assert_eq!(bounds.bound_pct(), 25.0);
    assert_eq!(bounds.for_class("OUT:PAD:combinational"), 50.0);
    assert_eq!(bounds.for_class("OE_N:PAD:three_state_enable"), 25.0);
    assert_eq!(bounds.wider()[0].reason, "test case at the ceiling of twice the plain bound");
}

#[test]
fn wider_bound_just_past_the_ceiling_is_refused() {
    refused(&wider("OUT:PAD:combinational", "50.001", "why"), "exceeds twice");
}

// FLOOR

#[test]
fn wider_bound_below_the_plain_bound_is_refused() {
    refused(&wider("OUT:PAD:combinational", "24.9", "why"), "below the plain bound");
}

#[test]
fn wider_bound_equal_to_the_plain_bound_is_accepted() {
    let bounds = parse_bounds(&wider("OUT:PAD:combinational", "25", "why"), "case.toml").unwrap();
    assert_eq!(bounds.for_class("OUT:PAD:combinational"), 25.0);
}

// REASON, CLASS AND KEYS

#[test]
fn wider_bound_without_reason_is_refused() {
    refused(
        "bound_pct = 25\n[[wider]]\nclass = \"OUT:PAD:combinational\"\nbound_pct = 30\n",
        "missing field `reason`",
    );
    refused(&wider("OUT:PAD:combinational", "30", "  "), "gives no reason");
}

#[test]
fn duplicate_class_is_refused() {
    let text = format!(
        "{}\n[[wider]]\nclass = \"OUT:PAD:combinational\"\nbound_pct = 35\nreason = \"second\"\n",
        wider("OUT:PAD:combinational", "30", "first")
    );
    refused(&text, "more than one wider bound");
}

#[test]
fn malformed_class_is_refused() {
    refused(&wider("OUT:PAD", "30", "why"), "is not RELATED_PIN:PIN:TIMING_TYPE");
    refused(&wider("OUT::combinational", "30", "why"), "is not RELATED_PIN:PIN:TIMING_TYPE");
}

#[test]
fn unknown_keys_are_refused() {
    refused("bound_pct = 25\nmargin_pct = 3\n", "unknown field `margin_pct`");
    refused(
        &format!("{}note = \"extra\"\n", wider("OUT:PAD:combinational", "30", "why")),
        "unknown field `note`",
    );
    refused("bound_pct = 25\n[limits]\n", "unknown field `limits`");
}

#[test]
fn repeated_key_is_refused() {
    refused("bound_pct = 25\nbound_pct = 30\n", "duplicate key");
}

// GARBLED AND MISSING

#[test]
fn missing_plain_bound_is_refused() {
    refused("# nothing here\n", "missing field `bound_pct`");
    refused("", "missing field `bound_pct`");
}

#[test]
fn garbled_values_are_refused() {
    refused("bound_pct = twenty\n", "TOML parse error");
    refused("bound_pct = \"25\"\n", "invalid type");
    refused("bound_pct = 25 %\n", "TOML parse error");
    refused("bound_pct = nan\n", "must be a positive number");
    refused("bound_pct 25\n", "TOML parse error");
    refused("bound_pct = 25\n[[wider]]\nclass = \"OUT:PAD:combinational\nbound_pct = 30\n", "TOML parse error");
    refused("bound_pct = 25\n[[wider]]\nclass = \"OUT:PAD:combinational\"x\n", "TOML parse error");
    refused("bound_pct = 0\n", "must be a positive number");
    refused("bound_pct = -5\n", "must be a positive number");
}

#[test]
fn comments_are_accepted() {
    let bounds = parse_bounds(
        "# plain bound\nbound_pct = 25 # percent\n[[wider]] # one class\nclass = \"OUT:PAD:combinational\" # arc\nbound_pct = 40\nreason = \"slow # edge\"\n",
        "case.toml",
    )
    .unwrap();
    assert_eq!(bounds.for_class("OUT:PAD:combinational"), 40.0);
    assert_eq!(bounds.wider()[0].reason, "slow # edge");
}

#[test]
fn missing_file_is_refused() {
    assert!(load_bounds(&repository("tests/cases/median/no_such_bounds.toml")).is_err());
}

#[test]
fn constructor_applies_the_same_limits() {
    let entry = |bound_pct: f64| WiderBound {
        class: "OUT:PAD:combinational".to_string(),
        bound_pct,
        reason: "measured".to_string(),
    };
    assert!(Bounds::new(25.0, vec![entry(50.0)]).is_ok());
    assert!(Bounds::new(25.0, vec![entry(51.0)]).is_err());
    assert!(Bounds::new(25.0, vec![entry(24.0)]).is_err());
    assert!(Bounds::new(f64::NAN, vec![]).is_err());
}
