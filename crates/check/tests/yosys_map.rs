use std::path::{Path, PathBuf};

use check::yosys_map::{hd_liberty, map_pad, run_map, MapError, PAD_CELL};

// SETUP

fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk_root() -> PathBuf {
    match std::env::var("PDK_ROOT") {
        Ok(root) => PathBuf::from(root),
        Err(_) => panic!("PDK_ROOT is not set"),
    }
}

fn work(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("yosys_map_{name}"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    folder
}

fn script() -> PathBuf {
    repo().join("scripts/yosys/pad_map.tcl")
}

fn sample_view() -> PathBuf {
    repo().join("doc/samples/sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib")
}

fn design() -> PathBuf {
    repo().join("tests/cases/yosys/pad_top.v")
}

// The module name keeps these tests under the `yosys` filter.
mod yosys {
    use super::*;

    // MAPPING

    #[test]
    fn sample_view_maps_with_hd_core() {
        let report = map_pad(&script(), &sample_view(), &hd_liberty(&pdk_root()), &design(), &work("sample")).unwrap();
        assert_eq!(report.cells[PAD_CELL], 1);
        let flops: u64 = report.cells.iter().filter(|(cell, _)| cell.contains("__df")).map(|(_, count)| count).sum();
        assert_eq!(flops, 4, "{report}");
        assert!(report.hd_cells > flops, "{report}");
        assert!(report.chip_area > 15000.0, "{report}");
    }

    // FAILURES

    #[test]
    fn missing_yosys_fails() {
        let result = run_map(
            Path::new("/nonexistent/yosys"),
            &script(),
            &sample_view(),
            &hd_liberty(&pdk_root()),
            &design(),
            &work("no_tool"),
        );
        let error = result.unwrap_err();
        assert!(format!("{error:#}").contains("is Yosys installed"), "{error:#}");
    }

    #[test]
    fn missing_view_fails() {
        let missing = work("no_view").join("absent.lib");
        let error = map_pad(&script(), &missing, &hd_liberty(&pdk_root()), &design(), &work("no_view")).unwrap_err();
        assert!(format!("{error:#}").contains("pad view"), "{error:#}");
    }

    #[test]
    fn view_without_the_pad_fails() {
        let hd = hd_liberty(&pdk_root());
        let error = map_pad(&script(), &hd, &hd, &design(), &work("no_pad")).unwrap_err();
        assert!(matches!(error.downcast_ref(), Some(MapError::Failed(_))), "{error:#}");
        assert!(format!("{error:#}").contains("is not part of the design"), "{error:#}");
    }
}
