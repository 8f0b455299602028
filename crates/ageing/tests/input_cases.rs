//! The CI ageing input against the pad's device models, and the bad inputs of
//! tests/cases/ageing/, each with its own message.

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use ageing::input::AgeingInput;
use ageing::netlist::transistors;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/ageing").join(name)
}

fn pad_models() -> BTreeSet<String> {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set"));
    let prepared = spice::netlist::prepare_gpiov2(&pdk.join("sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")).unwrap();
    transistors(&prepared.text, spice::netlist::GPIOV2).unwrap().into_iter().map(|device| device.model).collect()
}

#[test]
fn the_ci_input_covers_every_device_model_of_the_pad() {
    let models = pad_models();
    assert_eq!(models.len(), 7, "{:?}", models);
    let input = AgeingInput::load(&case("ci.toml")).unwrap();
    input.covers(&models).unwrap();
}

#[test]
fn each_bad_input_fails_with_its_own_message() {
    let missing = AgeingInput::load(&case("missing_model.toml")).unwrap();
    let error = missing.covers(&pad_models()).unwrap_err().to_string();
    assert!(error.contains("sky130_fd_pr__pfet_01v8_hvt"), "{}", error);
    for (file, message) in [
        ("negative_a.toml", "sky130_fd_pr__nfet_g5v0d10v5: vth_a (V) is -0.04"),
        ("exponent_out_of_range.toml", "sky130_fd_pr__pfet_g5v0d10v5: vth_n is 1.45"),
        ("garbled.toml", "parsing the ageing input"),
    ] {
        let error = format!("{:#}", AgeingInput::load(&case(file)).unwrap_err());
        assert!(error.contains(message), "{}: {}", file, error);
    }
    assert!(AgeingInput::load(&case("nokit.toml")).is_err());
}

/// Values just past each range of the mission and of a model fail, and just inside pass.
#[test]
fn a_value_just_past_its_range_fails() {
    let text = std::fs::read_to_string(case("ci.toml")).unwrap();
    let edits = [
        ("duty = 0.5\nsupply = \"io\"", "duty = 1.0\nsupply = \"io\"", "duty = 1.001\nsupply = \"io\""),
        ("m = 3.0\nreference_vgs = 0.9", "m = 10.0\nreference_vgs = 0.9", "m = 10.01\nreference_vgs = 0.9"),
        ("id_a = 0.080", "id_a = 0.5", "id_a = 0.501"),
        ("period_ns = 20.0", "period_ns = 2.0", "period_ns = 0.05"),
        ("steps = [1.0, 3.0]", "steps = [1.0]", "steps = [3.0, 1.0]"),
        ("supply = \"io\"", "supply = \"core\"", "supply = \"nokit\""),
    ];
    for (from, inside, outside) in edits {
        assert!(text.contains(from), "{}", from);
        assert!(AgeingInput::from_str(&text.replacen(from, inside, 1)).is_ok(), "{}", inside);
        assert!(AgeingInput::from_str(&text.replacen(from, outside, 1)).is_err(), "{}", outside);
    }
}
