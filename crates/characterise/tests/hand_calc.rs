use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use characterise::config::{ArcSet, Modes, Sample};
use characterise::decks::Numerics;
use characterise::flow::{characterise_node, NodeTables, Setup};
use characterise::pad::Pad;

// CIRCUIT VALUES OF tests/cases/rc_pad.sp
const SWITCH_ON: f64 = 0.1; // ohm, two switches in series in each branch
const PULL_UP: f64 = 100.0 + 2.0 * SWITCH_ON; // 100.2 ohm
const PULL_DOWN: f64 = 250.0 + 2.0 * SWITCH_ON; // 250.2 ohm
const OUT_CAP: f64 = 0.02; // pF
const PAD_CAP: f64 = 0.5; // pF

const TOLERANCE: f64 = 0.01;

const SAMPLE: &str = "
name = 'rc_pad_tt_025C_1v80_3v30'
process = 'tt'
core = 1.80
io = 3.30
temp = 25.0
age = 0.0
slews = [0.01, 0.2]
loads = [10.0, 20.0, 40.0]
";

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn characterise() -> Result<NodeTables, String> {
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let pdk = PathBuf::from(pdk).join("sky130A");
    let kit_lib = pdk.join("libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
    let netlist = root().join("tests/cases/rc_pad.sp");
    let runs = std::env::temp_dir().join(format!("ark_hand_calc_{}", std::process::id()));

    let outcome = (|| -> anyhow::Result<NodeTables> {
        let kit = liberty::parse_file(&kit_lib)?;
        let header = liberty::header_facts(&kit)?;
        let text = std::fs::read_to_string(&netlist)?;
        let pad = Pad::from_kit(&kit, header, &text, "sky130_fd_io__top_gpiov2")?;
        let modes = Modes::load(&root().join("config/gpiov2_modes.toml"))?;
        // The RC pad's OE_N drives ideal switches with no charge, so its capacitance is not
        // measured. The enable arc takes the sample's own grid.
        let mut arcs = ArcSet::load(&root().join("config/arcs.toml"))?;
        arcs.arc.retain(|arc| arc.related_pin == "OUT" || arc.timing_type == "three_state_enable");
        for arc in arcs.arc.iter_mut() {
            arc.grid = None;
        }
        arcs.capacitance.retain(|cap| cap.pin == "OUT" || cap.pin == "PAD");
        let sample = Sample::from_str(SAMPLE)?;
        let setup = Setup {
            models: root().join("tests/cases/stub_models.lib"),
            netlist: netlist.clone(),
            runs: runs.clone(),
            jobs: 4,
            numerics: Numerics::SIGNOFF,
            trtol_by_type: Default::default(),
            lead: false,
            pool: None,
        };
        characterise_node(&pad, &modes, &arcs, &sample, &setup)
    })();
    match outcome {
        Ok(tables) => {
            std::fs::remove_dir_all(&runs).map_err(|error| format!("removing {}: {}", runs.display(), error))?;
            Ok(tables)
        }
        Err(error) => Err(format!(
            "the RC pad gave no tables for the hand calculation (runs kept in {}): {:#}",
            runs.display(),
            error
        )),
    }
}

fn tables() -> &'static NodeTables {
    static TABLES: OnceLock<Result<NodeTables, String>> = OnceLock::new();
    match TABLES.get_or_init(characterise) {
        Ok(tables) => tables,
        Err(error) => panic!("{}", error),
    }
}

/// Whether a measured value lies within 1 percent of the expected one.
fn agrees(measured: f64, expected: f64) -> bool {
    let error = (measured - expected).abs() / expected.abs();
    error.is_finite() && error <= TOLERANCE
}

fn miss(what: &str, measured: f64, expected: f64, arithmetic: &str) -> Option<String> {
    if agrees(measured, expected) {
        return None;
    }
    Some(format!(
        "{}: measured {:.6}, hand calculation {:.6} ({}), off by {:.3} percent",
        what,
        measured,
        expected,
        arithmetic,
        100.0 * (measured - expected) / expected
    ))
}

fn report(misses: Vec<String>) {
    assert!(
        misses.is_empty(),
        "{} values differ from the hand calculation by more than 1 percent:\n{}",
        misses.len(),
        misses.join("\n")
    );
}

// TOLERANCE CHECK

#[test]
fn tolerance_edges() {
    assert!(agrees(1.0099, 1.0));
    assert!(agrees(0.9901, 1.0));
    assert!(!agrees(1.0101, 1.0));
    assert!(!agrees(0.9899, 1.0));
    assert!(!agrees(f64::NAN, 1.0));
    assert!(!agrees(1.0, 0.0));
    assert!(miss("x", 1.02, 1.0, "1").is_some_and(|text| text.contains("hand calculation")));
}

// FLOW RESULT

#[test]
fn every_point_measured() {
    let tables = tables();
    assert!(tables.failed.is_empty(), "failed points: {:?}", tables.failed);
    assert_eq!(tables.node, "tt_025C_1v80_3v30_0y");
    let arcs: Vec<(&str, &str, &str)> = tables
        .arcs
        .iter()
        .map(|arc| (arc.related_pin.as_str(), arc.pin.as_str(), arc.timing_type.as_str()))
        .collect();
    assert_eq!(arcs, vec![("OUT", "PAD", "combinational"), ("OE_N", "PAD", "three_state_enable")]);
    for arc in &tables.arcs {
        assert_eq!(arc.index_1, vec![0.01, 0.2]);
        assert_eq!(arc.index_2, vec![10.0, 20.0, 40.0]);
    }
    let pins: Vec<&str> = tables.capacitances.iter().map(|cap| cap.pin.as_str()).collect();
    assert_eq!(pins, vec!["OUT", "PAD"]);
}

// DELAYS AND TRANSITIONS

// A step of R into C crosses 50 percent after ln 2 x RC and goes from 20 to 80 percent
// in ln 4 x RC. The deck subtracts the measured PAD capacitance from the index, so the
// whole capacitance on PAD is the index load. With R in ohm and C in pF, RC / 1000 is in ns.
//
//   cell_rise        ln 2 x 100.2 x 10 / 1000 = 0.694533 ns
//                    ln 2 x 100.2 x 20 / 1000 = 1.389067 ns
//                    ln 2 x 100.2 x 40 / 1000 = 2.778134 ns
//   cell_fall        ln 2 x 250.2 x 10 / 1000 = 1.734254 ns
//                    ln 2 x 250.2 x 20 / 1000 = 3.468508 ns
//                    ln 2 x 250.2 x 40 / 1000 = 6.937017 ns
//   rise_transition  ln 4 x 100.2 x 10 / 1000 = 1.389067 ns
//                    ln 4 x 100.2 x 20 / 1000 = 2.778134 ns
//                    ln 4 x 100.2 x 40 / 1000 = 5.556268 ns
//   fall_transition  ln 4 x 250.2 x 10 / 1000 = 3.468508 ns
//                    ln 4 x 250.2 x 20 / 1000 = 6.937017 ns
//                    ln 4 x 250.2 x 40 / 1000 = 13.874034 ns
//
// Both slews give the same values because the switches close at the 50 percent point
// of OUT, which is where the delay measure starts. The enable arc gives the same values
// again: its switches close at the 50 percent point of OE_N falling, with PAD held at the
// other rail until then.
//
// The loads are large so that the 10 ps maximum step of the deck stays small against
// every delay. The falling edge starts before PAD has fully settled high, which at
// 40 pF (about 7.5 pull-up time constants in the deck's window) shortens cell_fall by
// about 0.1 percent.

fn expected(kind: &str, load: f64) -> (f64, String) {
    let (log, log_text, resistance) = match kind {
        "cell_rise" => (2f64.ln(), "ln 2", PULL_UP),
        "cell_fall" => (2f64.ln(), "ln 2", PULL_DOWN),
        "rise_transition" => (4f64.ln(), "ln 4", PULL_UP),
        "fall_transition" => (4f64.ln(), "ln 4", PULL_DOWN),
        other => panic!("no hand calculation for {}", other),
    };
    let value = log * resistance * load / 1000.0;
    (value, format!("{} x {} ohm x {} pF", log_text, resistance, load))
}

fn check_tables(kinds: &[&str]) {
    let tables = tables();
    assert_eq!(tables.arcs.len(), 2, "the OUT to PAD and enable arcs have tables");
    let mut misses = Vec::new();
    for arc in &tables.arcs {
        for kind in kinds {
            let table = arc.tables.get(*kind).unwrap_or_else(|| panic!("no {} table", kind));
            assert_eq!(table.len(), arc.index_1.len(), "{} rows", kind);
            for (row, slew) in table.iter().zip(&arc.index_1) {
                assert_eq!(row.len(), arc.index_2.len(), "{} columns", kind);
                for (&measured, &load) in row.iter().zip(&arc.index_2) {
                    let (value, arithmetic) = expected(kind, load);
                    let what = format!("{} {} at slew {} ns, load {} pF (ns)", arc.timing_type, kind, slew, load);
                    println!("{}: measured {:.6}, expected {:.6}", what, measured, value);
                    misses.extend(miss(&what, measured, value, &arithmetic));
                }
            }
        }
    }
    report(misses);
}

#[test]
fn delays_are_ln2_rc() {
    check_tables(&["cell_rise", "cell_fall"]);
}

#[test]
fn transitions_are_ln4_rc() {
    check_tables(&["rise_transition", "fall_transition"]);
}

// PIN CAPACITANCES

// The switches draw no current from OUT, and they are open while PAD is measured
// (OE_N high), so each pin shows only its own capacitor:
//   OUT  0.02 pF rise, fall and mean
//   PAD  0.5 pF rise, fall and mean

#[test]
fn capacitances_are_the_capacitors() {
    let tables = tables();
    let mut misses = Vec::new();
    for (pin, value) in [("OUT", OUT_CAP), ("PAD", PAD_CAP)] {
        let cap = tables
            .capacitances
            .iter()
            .find(|cap| cap.pin == pin)
            .unwrap_or_else(|| panic!("no capacitance of {}", pin));
        let arithmetic = format!("C_{} of rc_pad.sp", pin);
        for (what, measured) in [
            ("rise", cap.rise),
            ("fall", cap.fall),
            ("mean", (cap.rise + cap.fall) / 2.0),
        ] {
            let label = format!("{} capacitance {} (pF)", pin, what);
            println!("{}: measured {:.6}, expected {:.6}", label, measured, value);
            misses.extend(miss(&label, measured, value, &arithmetic));
        }
    }
    report(misses);
}
