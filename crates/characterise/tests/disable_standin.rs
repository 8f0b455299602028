use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use characterise::config::{ArcSet, Modes, Sample};
use characterise::decks::Numerics;
use characterise::flow::{characterise_node, ArcTables, NodeTables, Setup};
use characterise::pad::Pad;

// CIRCUIT VALUES OF tests/cases/disable_pad.sp
const LINE_DELAY: f64 = 2.0; // ns, TD of T_OE between OE_N and the gate drives
const PAD_CAP: f64 = 1.2; // pF, C_PAD

const TOLERANCE: f64 = 0.01;

const SAMPLE: &str = "
name = 'disable_pad_tt_025C_1v80_3v30'
process = 'tt'
core = 1.80
io = 3.30
temp = 25.0
age = 0.0
slews = [0.01, 1.5]
loads = [2.0, 10.0, 100.0]
";

// Every load of the arc includes the PAD capacitance, so the set measures it as well.
const ARCS: &str = r#"
[[arc]]
pin = "PAD"
related_pin = "OE_N"
timing_type = "three_state_disable"
timing_sense = "positive_unate"
when = "DM[2] & DM[1] & !DM[0] & !SLOW"

[[capacitance]]
pin = "PAD"
when = "OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
"#;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn characterise() -> Result<NodeTables, String> {
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "disable stand-in: PDK_ROOT is not set".to_string())?;
    let pdk = PathBuf::from(pdk).join("sky130A");
    let kit_lib = pdk.join("libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
    let netlist = root().join("tests/cases/disable_pad.sp");
    let runs = std::env::temp_dir().join(format!("ark_disable_standin_{}", std::process::id()));

    let outcome = (|| -> anyhow::Result<NodeTables> {
        let kit = liberty::parse_file(&kit_lib)?;
        let header = liberty::header_facts(&kit)?;
        let text = std::fs::read_to_string(&netlist)?;
        let pad = Pad::from_kit(&kit, header, &text, "sky130_fd_io__top_gpiov2")?;
        let modes = Modes::load(&root().join("config/gpiov2_modes.toml"))?;
        let arcs = ArcSet::from_str(ARCS)?;
        let sample = Sample::from_str(SAMPLE)?;
        let setup = Setup {
            models: root().join("tests/cases/stub_models.lib"),
            netlist: netlist.clone(),
            runs: runs.clone(),
            jobs: 2,
            numerics: Numerics::SIGNOFF,
            trtol_by_type: Default::default(),
            lead: false,
            pool: None,
        };
        characterise_node(&pad, &modes, &arcs, &sample, &setup)
    })();
    match outcome {
        Ok(tables) if tables.failed.is_empty() => {
            std::fs::remove_dir_all(&runs).map_err(|error| format!("removing {}: {}", runs.display(), error))?;
            Ok(tables)
        }
        Ok(tables) => {
            println!("disable stand-in: runs with failed points kept in {}", runs.display());
            Ok(tables)
        }
        Err(error) => Err(format!(
            "disable stand-in gave no tables (runs kept in {}): {:#}",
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

/// The OE_N to PAD disable arc, which the flow leaves out when one of its points failed.
fn disable_arc() -> &'static ArcTables {
    let tables = tables();
    let found = tables
        .arcs
        .iter()
        .find(|arc| arc.related_pin == "OE_N" && arc.pin == "PAD" && arc.timing_type == "three_state_disable");
    match found {
        Some(arc) => arc,
        None => {
            let failed: Vec<String> = tables
                .failed
                .iter()
                .map(|point| format!("{} at {}: {} ({})", point.arc, point.point, point.measure, point.log_line))
                .collect();
            panic!(
                "disable stand-in: the OE_N to PAD disable arc was left out, {} failed points:\n{}",
                failed.len(),
                failed.join("\n")
            );
        }
    }
}

/// Whether a measured value lies within 1 percent of the expected one.
fn agrees(measured: f64, expected: f64) -> bool {
    let error = (measured - expected).abs() / expected.abs();
    error.is_finite() && error <= TOLERANCE
}

// TOLERANCE CHECK

#[test]
fn tolerance_edges() {
    assert!(agrees(2.0199, LINE_DELAY));
    assert!(agrees(1.9801, LINE_DELAY));
    assert!(!agrees(2.0201, LINE_DELAY));
    assert!(!agrees(1.9799, LINE_DELAY));
    assert!(!agrees(f64::NAN, LINE_DELAY));
    assert!(!agrees(2.0, 0.0));
}

// FLOW RESULT

#[test]
fn disable_arc_present() {
    let arc = disable_arc();
    let tables = tables();
    assert!(tables.failed.is_empty(), "failed points: {:?}", tables.failed);
    assert_eq!(tables.arcs.len(), 1, "one arc, OE_N to PAD");
    assert_eq!(arc.index_1, vec![0.01, 1.5]);
    assert_eq!(arc.index_2, vec![2.0, 10.0, 100.0]);
    let mut kinds: Vec<&str> = arc.tables.keys().map(String::as_str).collect();
    kinds.sort();
    assert_eq!(kinds, vec!["cell_fall", "cell_rise"]);
}

// PAD CAPACITANCE

// Both gates are held off while PAD moves (OE_N high), and the level-1 drivers have
// no capacitances, so PAD shows C_PAD alone.
#[test]
fn pad_capacitance_is_the_capacitor() {
    let tables = tables();
    let cap = tables
        .capacitances
        .iter()
        .find(|cap| cap.pin == "PAD")
        .expect("disable stand-in: no PAD capacitance");
    for (what, measured) in [("rise", cap.rise), ("fall", cap.fall)] {
        println!("PAD capacitance {} (pF): measured {:.6}, expected {:.6}", what, measured, PAD_CAP);
        assert!(
            agrees(measured, PAD_CAP),
            "disable stand-in: PAD capacitance {} is {:.6} pF, C_PAD is {} pF",
            what,
            measured,
            PAD_CAP
        );
    }
}

// DISABLE DELAYS

// The gate drives switch when the delayed OE_N crosses half of VCCHIB, which is TD after
// OE_N itself crosses the input threshold at the same level. The 1 kohm and 1 fF behind
// each drive add about a picosecond before the driver that was on stops conducting.
// The gate drives never see PAD, so neither load nor slew enters the delay, and every
// entry of both tables is TD.

#[test]
fn disable_delays_are_the_line_delay() {
    let arc = disable_arc();
    let mut misses = Vec::new();
    for kind in ["cell_rise", "cell_fall"] {
        let table = arc.tables.get(kind).unwrap_or_else(|| panic!("disable stand-in: no {} table", kind));
        assert_eq!(table.len(), arc.index_1.len(), "{} rows", kind);
        for (row, slew) in table.iter().zip(&arc.index_1) {
            assert_eq!(row.len(), arc.index_2.len(), "{} columns", kind);
            for (&measured, load) in row.iter().zip(&arc.index_2) {
                let what = format!("{} at slew {} ns, load {} pF (ns)", kind, slew, load);
                println!("{}: measured {:.6}, expected {:.6}", what, measured, LINE_DELAY);
                if !agrees(measured, LINE_DELAY) {
                    misses.push(format!(
                        "{}: measured {:.6}, off by {:.3} percent",
                        what,
                        measured,
                        100.0 * (measured - LINE_DELAY) / LINE_DELAY
                    ));
                }
            }
        }
    }
    assert!(
        misses.is_empty(),
        "disable stand-in: {} delays differ from TD = {} ns by more than 1 percent:\n{}",
        misses.len(),
        LINE_DELAY,
        misses.join("\n")
    );
}
