mod common;

use std::collections::BTreeMap;
use std::fs;
use std::time::Duration;

use spice::measure::{parse_named, parse_points, PointResult};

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
