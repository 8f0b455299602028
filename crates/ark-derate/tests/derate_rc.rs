use std::path::{Path, PathBuf};

use characterise::config::{ArcSet, Modes, Sample};
use characterise::decks::Numerics;
use characterise::derate::derate;
use characterise::flow::{read_node, Setup};
use characterise::grid::{GridDefinition, Target};
use characterise::pad::{Node, Pad};

const CELL: &str = "sky130_fd_io__top_gpiov2";

const SAMPLE: &str = "
name = 'rc_pad_tt_025C_1v70_3v30'
process = 'tt'
core = 1.70
io = 3.30
temp = 25.0
age = 0.0
slews = [0.01, 0.2]
loads = [10.0, 20.0]
";

const GRID: &str = "core = [1.6, 1.8]\nio = [3.3]\ntemp = [25.0]\nage = [0.0]\n";

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("sky130A")
}

/// The RC pad, its kit header, the OUT to PAD arc and a run setup in a folder of its own.
struct Rc {
    kit: liberty::ast::Group,
    work: PathBuf,
    netlist: PathBuf,
    pad: Pad,
    modes: Modes,
    arcs: ArcSet,
    sample: Sample,
    setup: Setup,
}

impl Rc {
    fn new(name: &str) -> Rc {
        let kit_lib = pdk().join("libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
        let kit = liberty::parse_file(&kit_lib).unwrap();
        let header = liberty::header_facts(&kit).unwrap();
        let work = std::env::temp_dir().join(format!("ark_derate_rc_{}_{}", name, std::process::id()));
        std::fs::create_dir_all(&work).unwrap();
        // a copy of the netlist, which a derate may change at the same path
        let netlist = work.join("rc_pad.sp");
        std::fs::copy(root().join("tests/cases/rc_pad.sp"), &netlist).unwrap();
        let pad = Pad::from_kit(&kit, header, &std::fs::read_to_string(&netlist).unwrap(), CELL).unwrap();
        let modes = Modes::load(&root().join("config/gpiov2_modes.toml")).unwrap();
        let mut arcs = ArcSet::load(&root().join("config/arcs.toml")).unwrap();
        arcs.arc.retain(|arc| arc.related_pin == "OUT");
        arcs.capacitance.retain(|cap| cap.pin == "OUT" || cap.pin == "PAD");
        let setup = Setup {
            models: root().join("tests/cases/stub_models.lib"),
            netlist: netlist.clone(),
            runs: work.join("runs"),
            jobs: 2,
            numerics: Numerics::SIGNOFF,
            trtol_by_type: Default::default(),
            lead: false,
            pool: None,
        };
        Rc { kit, work, netlist, pad, modes, arcs, sample: Sample::from_str(SAMPLE).unwrap(), setup }
    }
}

/// A derate of the RC pad between two core-supply nodes, the same again from the store, a
/// target beyond the grid from the same nodes, and a derate after the netlist changed at the
/// same path.
#[test]
fn derate_builds_reuses_and_rebuilds() {
    let Rc { kit, work, netlist, pad, modes, arcs, sample, setup } = Rc::new("builds");
    let grid = GridDefinition::from_str(GRID).unwrap();
    let target = Target { process: "tt".into(), core: 1.70, io: 3.30, temp: 25.0, age: 0.0 };
    let store = work.join("grid");

    // FIRST DERATE
    let first = derate(&pad, &modes, &arcs, &sample, &grid, &target, &setup, &store).unwrap();
    assert_eq!(first.built, vec!["tt_025C_1v60_3v30_0y", "tt_025C_1v80_3v30_0y"]);
    assert!(first.reused.is_empty());
    assert!(first.extrapolated.is_empty());

    // Linear in core supply: the target at 1.70 V is the mean of the two nodes, entry by entry.
    let node = |core: f64| {
        let node = Node { process: "tt".into(), core, io: 3.3, temp: 25.0, age: 0.0 };
        read_node(&store.join("tt").join(format!("{}.json", node.name()))).unwrap()
    };
    let (low, high) = (node(1.6), node(1.8));
    let arc = &first.tables.arcs[0];
    for (kind, table) in &arc.tables {
        for row in 0..2 {
            for column in 0..2 {
                let expected = (low.arcs[0].tables[kind][row][column] + high.arcs[0].tables[kind][row][column]) / 2.0;
                let value = table[row][column];
                assert!((value - expected).abs() <= 1e-12 * expected, "{} [{}][{}]: {} against {}", kind, row, column, value, expected);
            }
        }
    }
    assert_eq!(first.tables.node, "tt_025C_1v70_3v30_0y");

    // The view reads in OpenSTA with no warning.
    let mut view = characterise::view::write_view(&kit, &modes, "rc_pad_tt_025C_1v70_3v30", &first.tables).unwrap();
    characterise::view::mark_extrapolated(&mut view, &first.extrapolated).unwrap();
    let file = work.join("rc_pad_tt_025C_1v70_3v30.lib");
    std::fs::write(&file, liberty::write(&view)).unwrap();
    check::sta_read::read_in_sta(&root().join("scripts/sta/read_view.tcl"), &[file.as_path()]).unwrap();

    // SECOND DERATE, FROM THE STORE
    let second = derate(&pad, &modes, &arcs, &sample, &grid, &target, &setup, &store).unwrap();
    assert!(second.built.is_empty(), "the second derate ran ngspice for {:?}", second.built);
    assert_eq!(second.reused.len(), 2);
    // serde_json reads a stored number back to within the last bit only.
    for (kind, table) in &second.tables.arcs[0].tables {
        for (row, entries) in table.iter().enumerate() {
            for (column, value) in entries.iter().enumerate() {
                let before = first.tables.arcs[0].tables[kind][row][column];
                assert!((value - before).abs() <= 1e-12 * before, "{} [{}][{}]: {} against {}", kind, row, column, value, before);
            }
        }
    }

    // A TARGET OFF THE GRID, FROM THE SAME NODES
    let beyond = Target { core: 1.90, ..target.clone() };
    let marked = derate(&pad, &modes, &arcs, &sample, &grid, &beyond, &setup, &store).unwrap();
    assert!(marked.built.is_empty());
    assert_eq!(marked.extrapolated.len(), 1);
    assert_eq!(marked.extrapolated[0].0, "core");
    assert!((marked.extrapolated[0].1 - 0.1).abs() < 1e-12);
    let mut view = characterise::view::write_view(&kit, &modes, "rc_pad_tt_025C_1v90_3v30", &marked.tables).unwrap();
    characterise::view::mark_extrapolated(&mut view, &marked.extrapolated).unwrap();
    let file = work.join("rc_pad_tt_025C_1v90_3v30.lib");
    std::fs::write(&file, liberty::write(&view)).unwrap();
    assert!(std::fs::read_to_string(&file).unwrap().contains("ark_extrapolated : \"core 0.1\""));
    check::sta_read::read_in_sta(&root().join("scripts/sta/read_view.tcl"), &[file.as_path()]).unwrap();

    // THE NETLIST CHANGED AT THE SAME PATH
    let text = std::fs::read_to_string(&netlist).unwrap();
    std::fs::write(&netlist, format!("{}* changed\n", text)).unwrap();
    let third = derate(&pad, &modes, &arcs, &sample, &grid, &target, &setup, &store).unwrap();
    assert_eq!(third.built.len(), 2, "nodes stored under another netlist must be rebuilt");
    assert_eq!(third.stats.reused, 0, "no point may be reused from another netlist");
    assert_eq!(third.stats.run, first.stats.run);

    std::fs::remove_dir_all(&work).unwrap();
}

/// The RC pad's up switch closes above 0.9 V on OUT, so at a core supply of 0.80 V its pad
/// never rises and that node fails. The derate fails naming it, and the node that passed is
/// stored, so that the next derate rebuilds only the failed one.
///
/// At 0.80 V the RC pad's driver does not turn off either, so its PAD capacitance comes out
/// negative; that node fails and the node at 1.80 V is still characterised and stored.
#[test]
fn a_failed_node_leaves_the_passed_node_stored() {
    let rc = Rc::new("failed");
    let grid = GridDefinition::from_str("core = [0.8, 1.8]\nio = [3.3]\ntemp = [25.0]\nage = [0.0]\n").unwrap();
    let target = Target { process: "tt".into(), core: 1.30, io: 3.30, temp: 25.0, age: 0.0 };
    let store = rc.work.join("grid");
    let error = derate(&rc.pad, &rc.modes, &rc.arcs, &rc.sample, &grid, &target, &rc.setup, &store).err().unwrap();
    let text = format!("{:#}", error);
    assert!(text.contains("node tt_025C_0v80_3v30_0y has") && !text.contains("tt_025C_1v80_3v30_0y has"), "{}", text);
    let stored = |core: f64| {
        let node = Node { process: "tt".into(), core, io: 3.3, temp: 25.0, age: 0.0 };
        store.join("tt").join(format!("{}.json", node.name())).exists()
    };
    assert!(stored(1.8), "the node that passed is stored");
    assert!(!stored(0.8), "the failed node is not stored");
    std::fs::remove_dir_all(&rc.work).unwrap();
}
