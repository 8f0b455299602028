use std::path::PathBuf;

use liberty::{header_facts, parse_file, roundtrip, table_from_group, table_to_group, Group, Item};

fn kit_lib_dir() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK install");
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_io/lib")
}

fn gpio_files() -> Vec<PathBuf> {
    let dir = kit_lib_dir();
    let entries = std::fs::read_dir(&dir)
        .unwrap_or_else(|error| panic!("cannot list {}: {}", dir.display(), error));
    let mut files: Vec<PathBuf> = entries
        .map(|entry| entry.expect("directory entry").path())
        .filter(|path| {
            let name = path.file_name().and_then(|name| name.to_str()).expect("file name");
            name.ends_with(".lib")
                && (name.starts_with("sky130_fd_io__top_gpiov2_")
                    || name.starts_with("sky130_ef_io__gpiov2_pad"))
        })
        .collect();
    files.sort();
    files
}

fn typical() -> Group {
    parse_file(&kit_lib_dir().join("sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"))
        .expect("typical corner parses")
}

// ROUND TRIP

#[test]
fn every_gpio_library_survives_write_and_reparse() {
    let files = gpio_files();
    assert!(!files.is_empty(), "no GPIO libraries found under {}", kit_lib_dir().display());
    let mut failures = Vec::new();
    for path in &files {
        if let Err(error) = roundtrip(path) {
            failures.push(format!("{:#}", error));
        }
    }
    println!(
        "round trip of {} kit libraries read where they lie: {} with a difference",
        files.len(),
        failures.len()
    );
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    assert_eq!(files.len(), 43, "the kit held 43 gpiov2 libraries when this test was written");
}

/// OpenSTA warns on the kit's `default_fanout_load : 0.000000`, and a round
/// trip still keeps it as read; only our views write a legal value.
#[test]
fn kit_fanout_load_is_kept_as_read() {
    let text = liberty::write(&typical());
    assert!(text.contains("\tdefault_fanout_load : 0.000000;\n"), "default_fanout_load changed");
}

#[test]
fn committed_view_survives_write_and_reparse() {
    let view = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib");
    let totals = roundtrip(&view).unwrap_or_else(|error| panic!("{:#}", error));
    println!("round trip of {}: {} groups, {} attributes, no difference", view.display(), totals.groups, totals.attributes);
    assert!(totals.groups > 40, "only {} groups read", totals.groups);
}

// HEADER

#[test]
fn typical_corner_header() {
    let facts = header_facts(&typical()).expect("header facts");
    assert_eq!(facts.time_unit.text, "1ns");
    assert_eq!(facts.time_unit.scale, 1e-9);
    assert_eq!(facts.capacitive_load_unit.unit, "pf");
    assert_eq!(facts.capacitive_load_unit.value, 1.0);
    assert_eq!(facts.capacitive_load_unit.farads, 1e-12);
    assert_eq!(facts.voltage_unit.scale, 1.0);
    assert_eq!(facts.current_unit.scale, 1e-3);
    assert_eq!(facts.leakage_power_unit.scale, 1e-9);
    assert_eq!(facts.pulling_resistance_unit.text, "1kohm");
    assert_eq!(facts.pulling_resistance_unit.scale, 1e3);
    assert_eq!(facts.input_threshold_pct_rise, 50.0);
    assert_eq!(facts.input_threshold_pct_fall, 50.0);
    assert_eq!(facts.output_threshold_pct_rise, 50.0);
    assert_eq!(facts.output_threshold_pct_fall, 50.0);
    assert_eq!(facts.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(facts.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(facts.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(facts.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(facts.slew_derate_from_library, 1.0);
    assert_eq!(facts.three_state_pullup_res, 1.0);
    assert_eq!(facts.three_state_pulldn_res, 1.0);
    assert_eq!(facts.zstate_leak_threshold_pct, 0.1);
    let names: Vec<&str> = facts.voltage_map.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(
        names,
        [
            "VSS", "VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSSA", "VSSD", "VSSIO",
            "VSSIO_Q", "VSWITCH"
        ]
    );
    assert_eq!(facts.voltage_map[1].1, 1.8);
    assert_eq!(facts.voltage_map[3].1, 3.3);
}

// TABLES

fn table_groups<'a>(group: &'a Group, found: &mut Vec<&'a Group>) {
    for item in &group.items {
        if let Item::Group(child) = item {
            if child.complex("values").is_some() && !child.kind.ends_with("_template") {
                found.push(child);
            }
            table_groups(child, found);
        }
    }
}

#[test]
fn typical_corner_tables_read_and_rewrite() {
    let library = typical();
    let mut groups = Vec::new();
    table_groups(&library, &mut groups);
    let mut read = 0;
    for group in groups {
        let three_dimensional = group.complex("index_3").is_some();
        let result = table_from_group(group, &library);
        if three_dimensional {
            assert!(
                result.is_err(),
                "three-dimensional {} at line {} was accepted",
                group.kind,
                group.line
            );
            continue;
        }
        let table = result
            .unwrap_or_else(|error| panic!("{} at line {}: {:#}", group.kind, group.line, error));
        let template = group.name().expect("template name");
        let rewritten = table_to_group(&group.kind, template, &table);
        assert_eq!(table_from_group(&rewritten, &library).expect("rewritten table"), table);
        read += 1;
    }
    println!("read {} tables", read);
    assert!(read > 100, "only {} tables read", read);
}
