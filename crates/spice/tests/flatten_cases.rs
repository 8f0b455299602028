mod common;

use std::collections::BTreeMap;
use std::fs;
use std::time::Duration;

use spice::deck::fill;
use spice::measure::parse_named;
use spice::netlist::{flatten, Element};

#[test]
fn ladder_flattens_by_path() {
    let flat = flatten(&common::read_case("ladder.spice"), "LADDER").unwrap();
    assert_eq!(flat.ports, ["IN", "OUT", "gnd_ref"]);
    let cards: Vec<String> = flat.elements.iter().map(Element::card).collect();
    assert_eq!(
        cards,
        [
            "R.Xfirst.Rseries IN Xfirst.node<1> 1k tc1=0",
            "C.Xfirst.Cshunt Xfirst.node<1> gnd_ref 1p",
            "R.Xfirst.Rout Xfirst.node<1> mid 1k",
            "R.xSecond.Rseries mid xSecond.node<1> 1k tc1=0",
            "C.xSecond.Cshunt xSecond.node<1> gnd_ref 1p",
            "R.xSecond.Rout xSecond.node<1> OUT 1k",
        ]
    );
}

#[test]
fn missing_target_case_fails() {
    let error = flatten(&common::read_case("missing_target.spice"), "top").unwrap_err();
    let message = error.to_string();
    assert!(
        message.contains("Xbuf") && message.contains("sky130_fd_io__buffer_not_here"),
        "{message}"
    );
}

fn run_ladder(dir: &std::path::Path, deck: &str, netlist: &str) -> BTreeMap<String, f64> {
    let path = dir.join(format!("{deck}.spice"));
    fs::write(&path, netlist).unwrap();
    let fields = BTreeMap::from([("netlist".to_string(), path.display().to_string())]);
    let text = fill(&common::read_case("ladder_tb.cir"), &fields).unwrap();
    fs::write(dir.join(deck), text).unwrap();
    let log = common::ngspice(dir, deck, Duration::from_secs(60));
    assert!(!log.to_ascii_lowercase().contains("error"), "{log}");
    parse_named(&log)
}

/// The flat ladder must simulate exactly as the hierarchical one, which
/// also shows that ngspice 45 takes the '.' separator and the '<' '>' in names.
#[test]
fn flat_ladder_matches_hierarchy_in_ngspice() {
    let hierarchy = common::read_case("ladder.spice");
    let flat = flatten(&hierarchy, "ladder").unwrap().to_spice();
    let dir = common::scratch("ladder");

    let reference = run_ladder(&dir, "hierarchy.cir", &hierarchy);
    let flattened = run_ladder(&dir, "flat.cir", &flat);

    // 1 V into 1k + 1k + 1k + 1k with a 2k load
    let divider = 1.0 / 3.0;
    for values in [&reference, &flattened] {
        assert!(
            (values["out_dc"] - divider).abs() <= 1e-6 * divider,
            "{values:?}"
        );
        assert!(values["ladder_delay"] > 0.0, "{values:?}");
    }
    let delay = reference["ladder_delay"];
    assert!(
        (flattened["ladder_delay"] - delay).abs() <= 1e-9 * delay,
        "{reference:?} {flattened:?}"
    );
    fs::remove_dir_all(&dir).unwrap();
}
