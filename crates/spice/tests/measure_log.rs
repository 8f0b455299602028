mod common;

use std::collections::BTreeMap;
use std::fs;
use std::time::Duration;

use spice::measure::{parse_named, parse_points, parse_run, PointEnd, PointResult};

const EXPECTED: [&str; 6] = ["Rise_Delay", "slew", "never", "vmax", "tcross", "bad"];
const NEVER_LINE: &str =
    "meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2.0 rise=1 failed!";
const BAD_LINE: &str = "meas tran bad when v(out)=5 failed!";

fn log() -> String {
    common::read_case("rc_points.log")
}

fn close(actual: f64, expected: f64) -> bool {
    (actual - expected).abs() <= 1e-9 * expected.abs()
}

#[test]
fn reads_points_values_and_failures() {
    let points = parse_points(&log(), &EXPECTED).unwrap();
    assert_eq!(points.len(), 3);
    assert_eq!(
        points.iter().map(|point| point.index).collect::<Vec<_>>(),
        [0, 1, 2]
    );

    let first = &points[0];
    assert_eq!(
        first.values,
        BTreeMap::from([
            ("Rise_Delay".to_string(), 6.935673e-10),
            ("slew".to_string(), 1.386289e-09),
            ("vmax".to_string(), 9.990410e-01),
            ("tcross".to_string(), 1.743567e-09),
        ])
    );
    let failed = vec![
        ("never".to_string(), NEVER_LINE.to_string()),
        ("bad".to_string(), BAD_LINE.to_string()),
    ];
    assert_eq!(first.failed, failed);

    let last = &points[2];
    assert_eq!(last.values["Rise_Delay"], 2.079580e-09);
    assert_eq!(last.values["slew"], 4.158879e-09);
    assert_eq!(last.values["vmax"], 9.013940e-01);
    assert_eq!(last.failed, failed);
}

#[test]
fn stderr_failure_line_is_used_when_alone() {
    let text = log().replace(&format!(" {NEVER_LINE}\n"), "");
    let points = parse_points(&text, &EXPECTED).unwrap();
    assert_eq!(
        points[1].failed[0],
        (
            "never".to_string(),
            "Error: measure  never  trig(TARG) : out of interval".to_string()
        )
    );
    assert_eq!(points[1].failed[1].1, BAD_LINE);
}

#[test]
fn unexpected_measures_are_ignored() {
    let points = parse_points(&log(), &["slew"]).unwrap();
    assert_eq!(points[0].values.len(), 1);
    assert!(points[0].failed.is_empty());
}

#[test]
fn garbled_logs_fail() {
    let text = log();
    let cases = [
        (
            text.replace("slew                =  2.772586e-09", "slew = abc"),
            "not a number",
        ),
        (
            text.replace("slew                =  2.772586e-09", "slew = nan"),
            "not finite",
        ),
        (
            text.replace("ARK_POINT 1", "ARK_POINT 2"),
            "point 2 where point 1",
        ),
        (
            text.replace("ARK_POINT 1", "ARK_POINT 0"),
            "point 0 where point 1",
        ),
        (
            text.replace("ARK_POINT 0", "ARK_POINT 1"),
            "point 1 where point 0",
        ),
        (
            text.replace("ARK_POINT 2", "ARK_POINT two"),
            "bad point number",
        ),
        (text.replace("ARK_POINT 2", "ARK_POINT"), "without a number"),
        (
            text.replace("ARK_POINT 2", "ARK_POINT 2 extra"),
            "unexpected text",
        ),
        (text.replace("ARK_POINT", "POINT"), "no ARK_POINT"),
        (String::new(), "no ARK_POINT"),
        (
            text.replace(
                "tcross              =  2.436502e-09",
                "tcross = 1\ntcross = 2",
            ),
            "second value",
        ),
        (
            text.replace(&format!(" {BAD_LINE}"), "")
                .replace("Error: measure  bad", "Error: other"),
            "neither",
        ),
    ];
    for (garbled, expected) in cases {
        let error = parse_points(&garbled, &EXPECTED).unwrap_err().to_string();
        assert!(
            error.contains(expected),
            "wanted '{expected}', got '{error}'"
        );
    }

    let error = parse_points(&text, &["slew", "SLEW"])
        .unwrap_err()
        .to_string();
    assert!(error.contains("repeat"), "{error}");
    let error = parse_points(&text, &["slwe"]).unwrap_err().to_string();
    assert!(error.contains("slwe"), "{error}");
}

#[test]
fn named_values_take_the_last_line() {
    let text = "a = 1\nb = 2 targ= 3\nv(x) = 5\nDoing analysis at TEMP = 27.0\nc = abc\nA = 4\n";
    assert_eq!(
        parse_named(text),
        BTreeMap::from([("a".to_string(), 4.0), ("b".to_string(), 2.0)])
    );
    let text = "a = 4\na = 1\n";
    assert_eq!(parse_named(text), BTreeMap::from([("a".to_string(), 1.0)]));
    assert!(parse_named("").is_empty());
}

#[test]
fn live_run_matches_stored_log() {
    let dir = common::scratch("rc-points");
    fs::write(
        dir.join("rc_points.cir"),
        common::read_case("rc_points.cir"),
    )
    .unwrap();
    let live = common::ngspice(&dir, "rc_points.cir", Duration::from_secs(60));
    let live = parse_points(&live, &EXPECTED).unwrap();
    let stored = parse_points(&log(), &EXPECTED).unwrap();

    assert_eq!(live.len(), stored.len());
    for (live, stored) in live.iter().zip(&stored) {
        let PointResult {
            index,
            values,
            failed,
        } = live;
        assert_eq!(*index, stored.index);
        assert_eq!(failed, &stored.failed);
        assert_eq!(
            values.keys().collect::<Vec<_>>(),
            stored.values.keys().collect::<Vec<_>>()
        );
        for (name, value) in values {
            assert!(
                close(*value, stored.values[name]),
                "{name}: {value} against {}",
                stored.values[name]
            );
        }
    }
    fs::remove_dir_all(&dir).unwrap();
}

// STOPPED TRANSIENTS
// Lines as ngspice 45 printed them for tests/cases/stop/frame.sp, stdout and stderr in one file.

const STOP_LINE: &str =
    "doAnalyses: TRAN:  Timestep too small; time = 2.05e-09, timestep = 1.25e-22: trouble with node \"x\"";

fn stop_log(points: &[&str]) -> String {
    let mut text = String::from("Circuit: * stop test\n");
    for (index, kind) in points.iter().enumerate() {
        text.push_str(&format!("ARK_POINT {}\n", index));
        match *kind {
            "ran" => text.push_str("vm                  =  5.000000e-01\n"),
            "stopped" => text.push_str(&format!(
                "{}\ntran simulation(s) aborted\nError: measure  vm  find(AT) : out of interval\n meas tran vm find v(m) at=4n failed!\n",
                STOP_LINE
            )),
            "cut" => text.push_str("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"),
            other => panic!("{}", other),
        }
    }
    text
}

#[test]
fn a_stopped_point_is_told_apart_from_a_missed_measure() {
    let ends = parse_run(&stop_log(&["ran", "stopped", "ran"]), &["vm"], 3).unwrap();
    assert!(matches!(&ends[0], PointEnd::Ran(point) if point.values["vm"] == 0.5));
    assert_eq!(ends[1], PointEnd::Stopped { index: 1, line: STOP_LINE.to_string() });
    assert!(matches!(&ends[2], PointEnd::Ran(_)));
    // a measure that missed its window without a stop is a failed measure of a point that ran
    let missed = stop_log(&["ran"]).replace("vm                  =  5.000000e-01", " meas tran vm find v(m) at=9n failed!");
    let ends = parse_run(&missed, &["vm"], 1).unwrap();
    assert!(matches!(&ends[0], PointEnd::Ran(point) if point.failed.len() == 1));
    // parse_points refuses a stopped point
    assert!(parse_points(&stop_log(&["ran", "stopped"]), &["vm"]).is_err());
}

#[test]
fn points_after_a_stop_that_never_finished_are_not_reached() {
    let ends = parse_run(&stop_log(&["stopped", "cut"]), &["vm"], 3).unwrap();
    assert!(matches!(ends[0], PointEnd::Stopped { index: 0, .. }));
    assert_eq!(ends[1], PointEnd::NotReached { index: 1 });
    assert_eq!(ends[2], PointEnd::NotReached { index: 2 });
}

#[test]
fn a_log_cut_short_without_a_stop_fails() {
    assert!(parse_run(&stop_log(&["ran", "cut"]), &["vm"], 2).is_err());
    assert!(parse_run(&stop_log(&["ran"]), &["vm"], 2).is_err());
    assert!(parse_run(&stop_log(&["ran", "ran", "ran"]), &["vm"], 2).is_err());
    let early = format!("{}\n{}", STOP_LINE, stop_log(&["ran"]));
    assert!(parse_run(&early, &["vm"], 1).is_err());
    assert!(parse_run("", &["vm"], 1).is_err());
}
