//! Bad input on the command line: each case ends in one error that names its file or figure,
//! and leaves nothing behind.

use std::path::PathBuf;
use std::process::{Command, Output};

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ark_bad_input_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn ark(args: &[&str], environment: &[(&str, &str)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_ark-derate"));
    command.current_dir(repo()).args(args);
    for (name, value) in environment {
        command.env(name, value);
    }
    command.output().expect("ark-derate runs")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

#[test]
fn a_negative_temperature_may_follow_a_space() {
    let output = ark(&["derate", "--plan", "--core", "1.70", "--io", "3.15", "--temp", "-40"], &[]);
    assert!(output.status.success(), "{}", stderr(&output));
    let output = ark(&["derate", "--plan", "--core", "1.70", "--io", "3.15", "--temp", "-300"], &[]);
    assert!(!output.status.success() && stderr(&output).contains("absolute zero"), "{}", stderr(&output));
    let output = ark(&["derate", "--plan", "--core", "0", "--io", "3.15", "--temp", "25"], &[]);
    assert!(!output.status.success() && stderr(&output).contains("not above zero"), "{}", stderr(&output));
}

#[test]
fn an_empty_pdk_root_is_unset() {
    let output = ark(&["derate", "--plan", "--core", "1.70", "--io", "3.15", "--temp", "50"], &[("PDK_ROOT", " ")]);
    assert!(!output.status.success() && stderr(&output).contains("PDK_ROOT is empty"), "{}", stderr(&output));
}

#[test]
fn checks_leave_no_work_folder_when_the_kit_is_missing() {
    let kit = scratch("nokit_root");
    std::fs::create_dir_all(kit.join("sky130A")).unwrap();
    let view = "doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib";
    for verb in ["yosys-map", "sdf-check"] {
        let work = scratch(verb);
        let output = ark(&[verb, "--view", view, "--work", work.to_str().unwrap()], &[("PDK_ROOT", kit.to_str().unwrap())]);
        assert!(!output.status.success(), "{}: {}", verb, stderr(&output));
        assert!(stderr(&output).contains("missing"), "{}: {}", verb, stderr(&output));
        assert!(!work.exists(), "{} left {}", verb, work.display());
    }
    std::fs::remove_dir_all(&kit).unwrap();
}

#[test]
fn compare_into_a_missing_folder_prints_nothing() {
    let json = scratch("compare").join("report.json");
    let kit = "doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib";
    let output = ark(&["compare", "--kit", kit, kit, "--json", json.to_str().unwrap()], &[]);
    assert!(!output.status.success() && stderr(&output).contains("does not exist"), "{}", stderr(&output));
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
}

#[test]
fn pending_rows_are_refused_by_file_and_line() {
    for (case, words) in [
        ("point_check_row.txt", "point_check_row.txt:2: ark:point_check:OUT-PAD is an accuracy gate"),
        ("tool_without_run.txt", "tool_without_run.txt:2: gpiov2:reference is a tool: row that names no run"),
    ] {
        let path = format!("tests/cases/pending/{}", case);
        let output = ark(&["pending-check", &path], &[]);
        assert!(!output.status.success() && stderr(&output).contains(words), "{}", stderr(&output));
    }
    let output = ark(&["pending-check", "signoff/pending"], &[]);
    assert!(output.status.success(), "{}", stderr(&output));
}

#[test]
fn a_bad_sample_names_its_file() {
    let output = ark(&["derate", "--plan", "--core", "1.70", "--io", "3.15", "--temp", "50", "--sample", "tests/cases/samples/nan_load.toml"], &[]);
    assert!(!output.status.success(), "{}", stderr(&output));
    assert!(stderr(&output).contains("nan_load.toml") && stderr(&output).contains("not a number"), "{}", stderr(&output));
}
