//! The disable definitions probe (scripts/probe/disable_definitions.awk) on a small deck of
//! the form that `characterise` writes: what it adds to each edge, and that a deck it cannot
//! read or a missing setting fails.

use std::io::Write;
use std::path::PathBuf;
use std::process::{Command, Stdio};

fn script() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../scripts/probe/disable_definitions.awk")
}

const DECK: &str = "\
* ark-derate batch timing group 0
.control
save v(OE_N) v(PAD)
echo ARK_POINT 0
option temp=25
alter c_pad = 1e-12
tran 1e-11 1e-8 0 1e-11
let driver_current = abs(i(v1))
meas tran settled_rise find driver_current at=5e-10
let driver_share = driver_current / settled_rise
meas tran cell_rise trig v(OE_N) val=9e-1 rise=1 targ driver_share val=1e-3 fall=last
meas tran share_end_rise find driver_share at=9e-9
option temp=25
alter c_pad = 1e-12
tran 1e-11 1e-8 0 1e-11
meas tran settled_fall find driver_current at=5e-10
let driver_share = driver_current / settled_fall
meas tran cell_fall trig v(OE_N) val=9e-1 rise=1 targ driver_share val=1e-3 fall=last
meas tran share_end_fall find driver_share at=9e-9
.endc
.end
";

fn run(args: &[&str], input: &str) -> (bool, String) {
    let mut child = Command::new("awk")
        .args(args)
        .arg("-f")
        .arg(script())
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::null())
        .spawn()
        .expect("awk runs");
    // awk that refuses its settings exits before it reads the deck, so its input may be closed
    match child.stdin.take().unwrap().write_all(input.as_bytes()) {
        Err(error) if error.kind() != std::io::ErrorKind::BrokenPipe => panic!("writing to awk: {}", error),
        _ => {}
    }
    let output = child.wait_with_output().unwrap();
    (output.status.success(), String::from_utf8(output.stdout).unwrap())
}

#[test]
fn each_edge_gets_the_departures_and_a_run_without_load() {
    let (ok, text) = run(&["-v", "DEPART=0.3", "-v", "LEAK=1e-3"], DECK);
    assert!(ok);
    assert!(text.contains("save v(OE_N) v(PAD) i(v_pad_drive)\n"));
    // the rise departs upwards and the fall downwards, from the level before the edge
    assert!(text.contains("let depart_at = pad_start_rise + 0.3\n"));
    assert!(text.contains("let depart_at = pad_start_fall - 0.3\n"));
    assert!(text.contains("meas tran dep_rise trig v(OE_N) val=9e-1 rise=1 targ v(PAD) val=$&depart_at rise=1\n"));
    assert!(text.contains("meas tran dep_fall_nl trig v(OE_N) val=9e-1 rise=1 targ v(PAD) val=$&depart_at fall=1\n"));
    // the copy without load drops the load before its transient and names its own measures
    assert_eq!(text.matches("alter c_pad = 0\ntran ").count(), 2);
    assert!(text.contains("meas tran cell_fall_nl trig"));
    assert!(text.contains("let driver_share = driver_current / settled_fall_nl\n"));
    assert!(text.contains("meas tran pin_rise_nl trig v(OE_N) val=9e-1 rise=1 targ pin_share val=1e-3 fall=last\n"));
    // our own measure is kept as it was
    assert_eq!(text.matches("meas tran cell_rise trig").count(), 1);
    assert_eq!(text.matches("tran 1e-11").count(), 4);
}

#[test]
fn a_deck_without_edges_or_settings_fails() {
    assert!(!run(&["-v", "DEPART=0.3", "-v", "LEAK=1e-3"], "* not a deck\n").0);
    assert!(!run(&["-v", "DEPART=0.3"], DECK).0);
    let no_threshold = DECK.replace("trig v(OE_N) val=9e-1 ", "trig v(X) val=9e-1 ");
    assert!(!run(&["-v", "DEPART=0.3", "-v", "LEAK=1e-3"], &no_threshold).0);
}
