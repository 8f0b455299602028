use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ageing::input::AgeingInput;
use ageing::netlist::{aged_netlist, read_shifts, transistors};
use ageing::run::{age_to_each, corner_paths, AgeSetup};
use characterise::config::{ArcSet, Modes, Sample};
use characterise::decks::{Numerics, INSTANCE};
use characterise::derate::{derate_beside, AgedNetlists, Derated};
use characterise::flow::{ArcTables, NodeTables, Setup};
use characterise::grid::{GridDefinition, Target};
use characterise::pad::Pad;
use characterise::publish::{publish_view, write_atomic};

const CELL: &str = "sky130_fd_io__top_gpiov2";
const EXPONENT_MODEL: &str = "sky130_fd_pr__nfet_g5v0d10v5";

const SAMPLE: &str = "
name = 'mos_pad_tt_025C_1v80_3v30'
process = 'tt'
core = 1.80
io = 3.30
temp = 25.0
age = 0.0
slews = [0.01]
loads = [2.0, 5.0]
";

const GRID: &str = "core = [1.8]\nio = [3.3]\ntemp = [25.0]\nage = [0.0, 10.0]\n";

const FRESH_NODE: &str = "tt_025C_1v80_3v30_0y";
const AGED_NODE: &str = "tt_025C_1v80_3v30_10y";
const CORNER: &str = "tt_025C_1v80_3v30_5y";

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("sky130A")
}

/// The transistor-level pad, its kit header, the OUT to PAD arc and a run setup in a folder of
/// its own.
struct StandIn {
    kit: liberty::ast::Group,
    work: PathBuf,
    netlist: PathBuf,
    text: String,
    pad: Pad,
    modes: Modes,
    arcs: ArcSet,
    sample: Sample,
    setup: Setup,
}

impl StandIn {
    fn new() -> StandIn {
        let kit_lib = pdk().join("libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
        let kit = liberty::parse_file(&kit_lib).unwrap();
        let header = liberty::header_facts(&kit).unwrap();
        let work = std::env::temp_dir().join(format!("ark_derate_after_age_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&work);
        std::fs::create_dir_all(&work).unwrap();
        // The stress decks include their netlist by path from their own run folders.
        let work = std::fs::canonicalize(&work).unwrap();
        let netlist = work.join("mos_pad.sp");
        std::fs::copy(root().join("tests/cases/mos_pad.sp"), &netlist).unwrap();
        let text = std::fs::read_to_string(&netlist).unwrap();
        let pad = Pad::from_kit(&kit, header, &text, CELL).unwrap();
        let modes = Modes::load(&root().join("config/gpiov2_modes.toml")).unwrap();
        let mut arcs = ArcSet::load(&root().join("config/arcs.toml")).unwrap();
        arcs.arc.retain(|arc| arc.related_pin == "OUT" && arc.pin == "PAD");
        arcs.capacitance.retain(|cap| cap.pin == "OUT" || cap.pin == "PAD");
        let setup = Setup {
            models: pdk().join("libs.tech/combined/sky130.lib.spice"),
            netlist: netlist.clone(),
            runs: work.join("runs"),
            jobs: 2,
            numerics: Numerics::SIGNOFF,
            trtol_by_type: Default::default(),
            lead: false,
            pool: None,
        };
        StandIn { kit, work, netlist, text, pad, modes, arcs, sample: Sample::from_str(SAMPLE).unwrap(), setup }
    }

    fn derate(&self, target: &Target, aged: &AgedNetlists, store: &Path) -> Derated {
        let grid = GridDefinition::from_str(GRID).unwrap();
        derate_beside(&self.pad, &self.modes, &self.arcs, &self.sample, &grid, target, &[], &self.setup, Some(aged), store).unwrap()
    }
}

fn out_to_pad(tables: &NodeTables) -> &ArcTables {
    tables.arcs.iter().find(|arc| arc.related_pin == "OUT" && arc.pin == "PAD").expect("no OUT to PAD arc")
}

fn node<'a>(derated: &'a Derated, name: &str) -> &'a NodeTables {
    derated.nodes.iter().find(|node| node.node == name).unwrap_or_else(|| panic!("the stencil has no node {}", name))
}

/// Ages the stand-in to 5 and 10 years, derates it to 5 years between a fresh node and one on
/// the 10-year netlist, publishes the view on the 5-year corner netlist, and derates again from
/// the store and after the 10-year netlist changed.
#[test]
fn derates_a_stand_in_view_after_age_and_finds_its_gate_sources_kept() {
    let stand_in = StandIn::new();
    let StandIn { kit, work, netlist, text, pad, modes, .. } = &stand_in;
    let build = work.join("build");
    let input = AgeingInput::load(&root().join("tests/cases/ageing/held_out.toml")).unwrap();

    // AGEING TO 5 AND 10 YEARS
    let ageing_work = work.join("ageing");
    std::fs::create_dir_all(&ageing_work).unwrap();
    let age_setup =
        AgeSetup { pad, modes, models: &stand_in.setup.models, cell: CELL, instance: INSTANCE, work: &ageing_work };
    let aged = age_to_each(&input, text, &[5.0, 10.0], &age_setup, "derate after age test").unwrap();
    assert_eq!(aged.iter().map(|result| result.age).collect::<Vec<_>>(), vec![5.0, 10.0]);
    let (five, ten) = (&aged[0], &aged[1]);
    let devices = transistors(text, CELL).unwrap();
    for result in &aged {
        assert_eq!(result.devices.len(), devices.len());
        assert!(result.no_isub.is_empty(), "no substrate current at {} years for {:?}", result.age, result.no_isub);
        assert!(result.devices.iter().any(|device| device.shift.dv > 0.0), "no gate shift at {} years", result.age);
    }

    let (corner_netlist, _, _) = corner_paths(&build, CORNER);
    write_atomic(&corner_netlist, five.text.as_bytes()).unwrap();
    let node_netlist = build.join("netlist").join("aged").join("mos_pad_10y.sp");
    write_atomic(&node_netlist, ten.text.as_bytes()).unwrap();
    let corner_bytes = std::fs::read(&corner_netlist).unwrap();

    // DERATE TO 5 YEARS
    let exponent = input.of(EXPONENT_MODEL).unwrap().vth_n;
    let netlists = AgedNetlists { exponent, netlists: vec![(10.0, node_netlist.clone())] };
    let target = Target { process: "tt".into(), core: 1.80, io: 3.30, temp: 25.0, age: 5.0 };
    let store = build.join("grid");
    let first = stand_in.derate(&target, &netlists, &store);
    assert_eq!(first.built, vec![FRESH_NODE, AGED_NODE]);
    assert!(first.reused.is_empty());
    assert!(first.extrapolated.is_empty());
    assert_eq!(first.tables.node, CORNER);

    let fresh = out_to_pad(node(&first, FRESH_NODE));
    let at_ten = out_to_pad(node(&first, AGED_NODE));
    let derated = out_to_pad(&first.tables);
    let share = (5f64.powf(exponent) - 0.0) / (10f64.powf(exponent) - 0.0);
    for (kind, table) in &derated.tables {
        for (row, entries) in table.iter().enumerate() {
            for (column, value) in entries.iter().enumerate() {
                let before = fresh.tables[kind][row][column];
                let after = at_ten.tables[kind][row][column];
                println!("{} [{}][{}]: {:.4} fresh, {:.4} at 5 years, {:.4} at 10 years", kind, row, column, before, value, after);
                if kind.starts_with("cell_") {
                    assert!(after > before, "{} [{}][{}]: {} at 10 years against {} fresh", kind, row, column, after, before);
                    assert!(*value > before, "{} [{}][{}]: {} at 5 years against {} fresh", kind, row, column, value, before);
                }
                let expected = before + (after - before) * share;
                assert!(
                    (value - expected).abs() <= 1e-9 * expected.abs(),
                    "{} [{}][{}]: {} at 5 years, where {:.6} of the way from {} to {} is {}",
                    kind,
                    row,
                    column,
                    value,
                    share,
                    before,
                    after,
                    expected
                );
            }
        }
    }

    // PUBLISHED ON THE CORNER NETLIST
    let name = format!("mos_pad_{}", CORNER);
    let view = characterise::view::write_view(kit, modes, &name, &first.tables).unwrap();
    let view_text = liberty::write(&view);
    let views = build.join("views");
    let view_path = views.join(format!("{}.lib", name));
    let tables_path = views.join(format!("{}.tables.json", name));
    let tables_text = serde_json::to_string_pretty(&first.tables).unwrap();
    publish_view(Some((&corner_netlist, &corner_netlist)), Some((&tables_path, tables_text.as_bytes())), (&view_path, view_text.as_bytes()))
        .unwrap();
    assert_eq!(std::fs::read(&corner_netlist).unwrap(), corner_bytes);
    assert_eq!(std::fs::read_to_string(&view_path).unwrap(), view_text);

    // The shifts are written with {:e}, which reads back to the same f64.
    let kept = read_shifts(&String::from_utf8(corner_bytes.clone()).unwrap(), CELL).unwrap();
    let wanted: BTreeMap<String, f64> = five.devices.iter().map(|device| (device.name.clone(), device.shift.dv)).collect();
    assert_eq!(kept.len(), devices.len());
    assert_eq!(kept, wanted);

    let refused = publish_view(Some((netlist, &corner_netlist)), Some((&tables_path, b"[]")), (&view_path, b"replaced"));
    let error = format!("{:#}", refused.expect_err("the fresh netlist was put in the place of the aged corner netlist"));
    assert!(error.contains("is never replaced"), "{}", error);
    assert_eq!(std::fs::read(&corner_netlist).unwrap(), corner_bytes);
    assert_eq!(std::fs::read_to_string(&tables_path).unwrap(), tables_text);
    assert_eq!(std::fs::read_to_string(&view_path).unwrap(), view_text);

    // SECOND DERATE, FROM THE STORE
    let second = stand_in.derate(&target, &netlists, &store);
    assert!(second.built.is_empty(), "the second derate ran ngspice for {:?}", second.built);
    assert_eq!(second.reused, vec![FRESH_NODE, AGED_NODE]);

    // OTHER SHIFTS AT 10 YEARS
    let larger: BTreeMap<String, f64> = ten.devices.iter().map(|device| (device.name.clone(), 1.5 * device.shift.dv)).collect();
    let rewritten = aged_netlist(text, CELL, &larger, "aged to 10 years with one and a half times the shifts").unwrap();
    write_atomic(&node_netlist, rewritten.as_bytes()).unwrap();
    let third = stand_in.derate(&target, &netlists, &store);
    assert_eq!(third.built, vec![AGED_NODE]);
    assert_eq!(third.reused, vec![FRESH_NODE]);
    assert_eq!(std::fs::read(&corner_netlist).unwrap(), corner_bytes);

    std::fs::remove_dir_all(work).unwrap();
}
