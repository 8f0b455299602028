use std::path::{Path, PathBuf};

use check::timed_path::{run_timed_path, TimedPathOptions};

/// ngspice rejects a pad netlist without the pad while still reading the models (several seconds).
#[test]
fn empty_pad_netlist_fails_in_ngspice() {
    let repo = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let pdk_root = match std::env::var("PDK_ROOT") {
        Ok(root) => PathBuf::from(root),
        Err(_) => panic!("PDK_ROOT is not set"),
    };
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("timed_path_empty_netlist");
    if work.exists() {
        std::fs::remove_dir_all(&work).unwrap();
    }
    std::fs::create_dir_all(&work).unwrap();
    let empty = work.join("empty.sp");
    std::fs::write(&empty, "* no pad\n").unwrap();

    let io = pdk_root.join("sky130A/libs.ref/sky130_fd_io");
    let mut opts = TimedPathOptions::new(&repo, &pdk_root, &work);
    opts.pad_liberty = io.join("lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
    opts.pad_netlist = empty;

    let error = run_timed_path(&opts).unwrap_err();
    let message = format!("{error:#}");
    assert!(message.contains("ngspice"), "{message}");
    assert!(work.join("ngspice.stdout").exists());
}
