use std::path::{Path, PathBuf};

use check::timed_path::{timed_path_gate, TimedPathOptions};

/// The full STA and ngspice run (several minutes), run only on request:
/// `cargo test -p check --test timed_path_full -- --ignored --nocapture`.
/// ARK_PAD_LIBERTY and ARK_PAD_NETLIST replace our view and flat netlist,
/// for example with the kit's Liberty and a patched copy of its netlist.
#[test]
#[ignore]
fn timed_path_full_run() {
    let repo = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let pdk_root = match std::env::var("PDK_ROOT") {
        Ok(root) => PathBuf::from(root),
        Err(_) => panic!("PDK_ROOT is not set"),
    };
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("timed_path_full");
    let mut opts = TimedPathOptions::new(&repo, &pdk_root, &work);
    if let Ok(path) = std::env::var("ARK_PAD_LIBERTY") {
        opts.pad_liberty = PathBuf::from(path);
    }
    if let Ok(path) = std::env::var("ARK_PAD_NETLIST") {
        opts.pad_netlist = PathBuf::from(path);
    }
    println!("pad Liberty {}\npad netlist {}", opts.pad_liberty.display(), opts.pad_netlist.display());

    match timed_path_gate(&opts) {
        Ok(report) => println!("{report}"),
        Err(error) => panic!("{error:#}"),
    }
}
