use std::fs::{self, File};
use std::path::Path;
use std::process::{Command, ExitStatus, Stdio};
use std::thread;
use std::time::{Duration, Instant};

use anyhow::{bail, Context, Result};

const POLL: Duration = Duration::from_millis(100);

pub(crate) struct ToolRun {
    pub status: ExitStatus,
    pub stdout: String,
    pub stderr: String,
}

impl ToolRun {
    pub fn tail(&self) -> String {
        let lines: Vec<&str> = self.stderr.lines().chain(self.stdout.lines()).collect();
        lines[lines.len().saturating_sub(20)..].join("\n")
    }
}

/// Runs one tool in `folder` with its output in `<stem>.stdout` and `<stem>.stderr`,
/// killing it at `timeout`. A time-out is an error.
pub(crate) fn run_tool(mut command: Command, folder: &Path, stem: &str, timeout: Duration) -> Result<ToolRun> {
    let out_path = folder.join(format!("{stem}.stdout"));
    let err_path = folder.join(format!("{stem}.stderr"));
    let out = File::create(&out_path).with_context(|| format!("creating {}", out_path.display()))?;
    let err = File::create(&err_path).with_context(|| format!("creating {}", err_path.display()))?;
    let program = command.get_program().to_string_lossy().to_string();
    let mut child = command
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(out)
        .stderr(err)
        .spawn()
        .with_context(|| format!("starting {program}"))?;

    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().with_context(|| format!("waiting for {program}"))? {
            break status;
        }
        if started.elapsed() >= timeout {
            child.kill().with_context(|| format!("stopping {program}"))?;
            child.wait().with_context(|| format!("waiting for {program}"))?;
            bail!("{} timed out after {} s in {}", program, timeout.as_secs(), folder.display());
        }
        thread::sleep(POLL);
    };

    let stdout = fs::read_to_string(&out_path).with_context(|| format!("reading {}", out_path.display()))?;
    let stderr = fs::read_to_string(&err_path).with_context(|| format!("reading {}", err_path.display()))?;
    Ok(ToolRun { status, stdout, stderr })
}

/// An absolute path as text, refused where it holds white space, which a Tcl list cannot carry.
pub(crate) fn plain_path(path: &Path, what: &str) -> Result<String> {
    let full = fs::canonicalize(path).with_context(|| format!("{} {} does not exist", what, path.display()))?;
    let text = full.display().to_string();
    if text.contains(char::is_whitespace) {
        bail!("{} path '{}' holds white space, which a Tcl list cannot carry", what, text);
    }
    Ok(text)
}
