use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CELL: &str = "sky130_fd_io__top_gpiov2";

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn view() -> PathBuf {
    repo().join("doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib")
}

fn case(name: &str) -> PathBuf {
    repo().join("tests/cases/liberty").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ark_lib_cli_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

fn ark(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_ark-derate")).args(args).output().expect("ark-derate runs")
}

fn text(path: &Path) -> &str {
    path.to_str().expect("UTF-8 path")
}

fn refused(output: &Output, output_file: &Path) -> String {
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "command passed: {}", stderr);
    assert!(!output_file.exists(), "{} was written", output_file.display());
    let folder = output_file.parent().expect("folder");
    let left: Vec<_> = std::fs::read_dir(folder).expect("folder").collect();
    assert!(left.is_empty(), "files left in {}: {:?}", folder.display(), left);
    stderr
}

// BAD INPUT

#[test]
fn bad_input_is_refused_with_its_position_and_nothing_written() {
    let cases = [
        ("unbalanced_brace.lib", ":10:1: unbalanced '}'"),
        ("unterminated_string.lib", ":6:24: unterminated string"),
        ("truncated.lib", ":8:19: truncated file"),
        ("values_row_length.lib", ":21:7: values row 2 of cell_rise has 2 entries"),
        ("unknown_unit.lib", ":5:28: unknown unit '1kohms'"),
        ("duplicate_cell.lib", ":12:2: cell pad stands twice (first at line 7)"),
        ("byte_order_mark.lib", ":1:1: a byte-order mark begins the file"),
        ("nul_byte.lib", ":2:21: a NUL byte"),
    ];
    for (name, expected) in cases {
        let folder = scratch(name);
        let output_file = folder.join("out.lib");
        let input = case(name);
        for verb in [
            vec!["lib", "fmt", text(&input), "-o", text(&output_file)],
            vec!["lib", "subset", text(&input), "--cell", "pad", "-o", text(&output_file)],
            vec!["lib", "edit", text(&input), "--delete", "cell(pad)", "-o", text(&output_file)],
            vec!["lib", "merge", text(&input), text(&view()), "-o", text(&output_file)],
        ] {
            let stderr = refused(&ark(&verb), &output_file);
            let wanted = format!("{}{}", input.display(), expected);
            assert!(stderr.contains(&wanted), "{} {:?}: {}", name, verb[1], stderr);
        }
        let stderr = String::from_utf8_lossy(&ark(&["lib", "roundtrip", text(&input)]).stderr).to_string();
        assert!(stderr.contains(expected), "roundtrip of {}: {}", name, stderr);
    }
}

#[test]
fn output_naming_a_folder_leaves_nothing() {
    let folder = scratch("to_folder");
    let target = folder.join("views");
    std::fs::create_dir_all(&target).unwrap();
    for verb in [
        vec!["lib", "fmt", text(&view()), "-o", text(&target)],
        vec!["lib", "merge", text(&view()), text(&view()), "--prefer", "first", "-o", text(&target)],
    ] {
        let output = ark(&verb);
        assert!(!output.status.success(), "{:?}", verb);
        let stderr = String::from_utf8_lossy(&output.stderr).to_string();
        assert!(stderr.contains("is a folder"), "{:?}: {}", verb, stderr);
        let left: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name()).collect();
        assert_eq!(left, vec![std::ffi::OsString::from("views")], "{:?}", verb);
        assert_eq!(std::fs::read_dir(&target).unwrap().count(), 0);
    }
}

#[test]
fn missing_input_is_refused() {
    let folder = scratch("missing");
    let output_file = folder.join("out.lib");
    let stderr = refused(&ark(&["lib", "fmt", text(&case("absent.lib")), "-o", text(&output_file)]), &output_file);
    assert!(stderr.contains("absent.lib"), "{}", stderr);
}

// VERBS ON THE VIEW

#[test]
fn merge_clash_writes_nothing_until_a_side_is_named() {
    let folder = scratch("clash");
    let edited = folder.join("edited.lib");
    let pin = format!("cell({})/pin(OUT)/capacitance=0.0125", CELL);
    let made = ark(&["lib", "edit", text(&view()), "--set", &pin, "-o", text(&edited)]);
    assert!(made.status.success(), "{}", String::from_utf8_lossy(&made.stderr));

    let output_folder = folder.join("out");
    std::fs::create_dir_all(&output_folder).expect("folder");
    let output_file = output_folder.join("merged.lib");
    let stderr = refused(&ark(&["lib", "merge", text(&view()), text(&edited), "-o", text(&output_file)]), &output_file);
    assert!(stderr.contains(&format!("cell({})/pin(OUT)/capacitance", CELL)), "{}", stderr);

    // the first side keeps the view's own OUT capacitance, whatever run wrote the view
    let source = std::fs::read_to_string(view()).expect("view");
    let out_pin = source.find("pin (OUT) {").expect("the view has pin (OUT)");
    let own = source[out_pin..].lines().find(|line| line.trim().starts_with("capacitance :")).expect("OUT capacitance").trim();
    assert_ne!(own, "capacitance : 0.0125;");
    for (side, expected) in [("first", own), ("second", "capacitance : 0.0125;")] {
        let run = ark(&["lib", "merge", text(&view()), text(&edited), "--prefer", side, "-o", text(&output_file)]);
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        let merged = std::fs::read_to_string(&output_file).expect("merged");
        assert!(merged.contains(expected), "--prefer {} kept the wrong side", side);
    }
}

#[test]
fn edit_of_a_missing_path_writes_nothing() {
    let folder = scratch("edit_missing");
    let output_file = folder.join("out.lib");
    let path = format!("cell({})/pin(NOPIN)/capacitance=1", CELL);
    let stderr = refused(&ark(&["lib", "edit", text(&view()), "--set", &path, "-o", text(&output_file)]), &output_file);
    assert!(stderr.contains("pin(NOPIN)"), "{}", stderr);
}

#[test]
fn edit_that_breaks_a_table_writes_nothing() {
    let folder = scratch("edit_table");
    let output_file = folder.join("out.lib");
    let path = format!("cell({})/pin(PAD)/timing[related_pin=OUT]/cell_rise/index_2=(\"1.6, 4.0\")", CELL);
    let stderr = refused(&ark(&["lib", "edit", text(&view()), "--set", &path, "-o", text(&output_file)]), &output_file);
    // the error names the assignment that broke the table, not a line of a file never written
    assert!(stderr.contains("the library after --set") && stderr.contains("values row 1 of cell_rise has 4 entries"), "{}", stderr);
}

#[test]
fn subset_and_merge_give_back_the_view() {
    let folder = scratch("split");
    let (pad, rest, merged, formatted) =
        (folder.join("pad.lib"), folder.join("rest.lib"), folder.join("merged.lib"), folder.join("fmt.lib"));
    assert!(ark(&["lib", "subset", text(&view()), "--cell", CELL, "--pin", "PAD", "-o", text(&pad)]).status.success());
    assert!(ark(&["lib", "fmt", text(&view()), "-o", text(&formatted)]).status.success());
    let delete = format!("cell({})/pin(PAD)/timing[*]", CELL);
    assert!(ark(&["lib", "edit", text(&view()), "--delete", &delete, "-o", text(&rest)]).status.success());
    let run = ark(&["lib", "merge", text(&rest), text(&pad), "-o", text(&merged)]);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert_eq!(
        std::fs::read_to_string(&merged).expect("merged"),
        std::fs::read_to_string(&formatted).expect("formatted")
    );
}

/// A worker count after the kit view that is none, or more than the pool holds, is refused
/// before anything runs or is written.
#[test]
fn run_refuses_a_worker_count_after_the_view_outside_its_pool() {
    let build = scratch("jobs_after_view");
    for count in ["0", "3"] {
        let output = ark(&["run", "--netlist", "schematic", "--jobs", "2", "--jobs-after-view", count, "--build", text(&build)]);
        let stderr = String::from_utf8_lossy(&output.stderr).to_string();
        assert!(!output.status.success(), "--jobs-after-view {} passed: {}", count, stderr);
        assert!(stderr.contains("--jobs-after-view must lie between 1 and --jobs (2)"), "{}", stderr);
    }
    let left: Vec<_> = std::fs::read_dir(&build).expect("folder").collect();
    assert!(left.is_empty(), "files left in {}: {:?}", build.display(), left);
    std::fs::remove_dir_all(&build).unwrap();
}

/// Each bad ageing input stops `age` with its own message and writes nothing.
#[test]
fn age_refuses_each_bad_input_and_writes_nothing() {
    let cases = [
        ("missing_model.toml", "has no figures for the pad's device models sky130_fd_pr__pfet_01v8_hvt"),
        ("negative_a.toml", "sky130_fd_pr__nfet_g5v0d10v5: vth_a (V) is -0.04, outside from 0 to 1"),
        ("exponent_out_of_range.toml", "sky130_fd_pr__pfet_g5v0d10v5: vth_n is 1.45, outside above 0 to 1"),
        ("garbled.toml", "parsing the ageing input"),
    ];
    for (file, message) in cases {
        let build = scratch(&format!("age_{}", file.trim_end_matches(".toml")));
        let input = repo().join("tests/cases/ageing").join(file);
        let output = ark(&["age", "--input", text(&input), "--age", "10", "--corner", "tt_080C_1v80_3v30_10y", "--build", text(&build)]);
        let stderr = String::from_utf8_lossy(&output.stderr).to_string();
        assert!(!output.status.success(), "{} passed: {}", file, stderr);
        assert!(stderr.contains(message), "{}: {}", file, stderr);
        let left: Vec<_> = std::fs::read_dir(&build).expect("folder").collect();
        assert!(left.is_empty(), "{} left {:?}", file, left);
        std::fs::remove_dir_all(&build).unwrap();
    }
}
