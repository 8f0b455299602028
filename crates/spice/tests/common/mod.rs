#![allow(dead_code)]

use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

pub fn case_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/spice")
}

pub fn read_case(name: &str) -> String {
    let path = case_dir().join(name);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()))
}

pub fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("ark-spice-{name}-{}", std::process::id()));
    if dir.exists() {
        fs::remove_dir_all(&dir).unwrap();
    }
    fs::create_dir_all(&dir).unwrap();
    dir
}

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set for kit tests"))
}

pub fn kit_spice() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")
}

/// Runs `ngspice -b -o deck.log deck` in `dir` on one thread and returns the
/// log. A missing binary, a non-zero exit or a time-out panics.
pub fn ngspice(dir: &Path, deck: &str, limit: Duration) -> String {
    let log = format!("{deck}.log");
    let mut child = Command::new("ngspice")
        .args(["-b", "-o", &log, deck])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(File::create(dir.join(format!("{deck}.stdout"))).unwrap())
        .stderr(File::create(dir.join(format!("{deck}.stderr"))).unwrap())
        .spawn()
        .expect("ngspice must be on PATH");

    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if start.elapsed() > limit {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("ngspice on {deck} ran past {limit:?}");
        }
        std::thread::sleep(Duration::from_millis(100));
    };

    let text = fs::read_to_string(dir.join(&log))
        .unwrap_or_else(|error| panic!("ngspice wrote no log for {deck}: {error}"));
    assert!(
        status.success(),
        "ngspice on {deck} exited with {status}\n{text}"
    );
    text
}
