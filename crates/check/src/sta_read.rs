use std::path::Path;
use std::process::Command;

use anyhow::{bail, Context, Result};

/// Judges OpenSTA's output of reading libraries: every file read, and no warning or error.
pub fn judge(output: &str, paths: &[String]) -> Result<()> {
    let mut problems = Vec::new();
    for line in output.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("warning") || lower.contains("error") {
            problems.push(line.trim().to_string());
        }
    }
    if !problems.is_empty() {
        bail!("OpenSTA reported: {}", problems.join(" | "));
    }
    for path in paths {
        if !output.lines().any(|line| line.trim() == format!("ARK_READ {}", path)) {
            bail!("OpenSTA did not finish reading {}", path);
        }
    }
    Ok(())
}

/// Reads Liberty files in a fresh OpenSTA with scripts/sta/read_view.tcl.
pub fn read_in_sta(script: &Path, libraries: &[&Path]) -> Result<()> {
    let paths: Vec<String> = libraries
        .iter()
        .map(|path| std::fs::canonicalize(path).map(|full| full.display().to_string()))
        .collect::<std::io::Result<_>>()
        .context("a library to read does not exist")?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .env("ARK_LIBS", paths.join(" "))
        .output()
        .context("running sta; is OpenSTA installed?")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        bail!("sta exited with {}: {}", output.status, text.trim());
    }
    judge(&text, &paths)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn clean_read_passes() {
        assert!(judge("ARK_READ /a.lib\nARK_READ /b.lib\n", &["/a.lib".into(), "/b.lib".into()]).is_ok());
    }

    #[test]
    fn warnings_errors_and_missing_reads_fail() {
        let paths = vec!["/a.lib".to_string()];
        assert!(judge("Warning: /a.lib line 30, default_fanout_load is 0.0.\nARK_READ /a.lib\n", &paths).is_err());
        assert!(judge("Error: /a.lib line 2, syntax error\n", &paths).is_err());
        assert!(judge("", &paths).is_err());
    }
}

#[cfg(test)]
mod live {
    use super::*;

    /// The kit's own header draws OpenSTA's default_fanout_load warning, so the read must fail.
    #[test]
    fn kit_library_warning_is_caught() {
        let Ok(root) = std::env::var("PDK_ROOT") else { panic!("PDK_ROOT is not set") };
        let kit = Path::new(&root)
            .join("sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../scripts/sta/read_view.tcl");
        let result = read_in_sta(&script, &[&kit]);
        assert!(result.is_err(), "the kit header should draw a warning");
    }
}
