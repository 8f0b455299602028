use std::path::Path;
use std::sync::atomic::{AtomicU64, Ordering};

use anyhow::{bail, Context, Result};

static TEMPORARIES: AtomicU64 = AtomicU64::new(0);

/// Writes `bytes` to `path` through a temporary file in the same folder, renamed into place,
/// so that a reader finds the file whole or not at all. A failed write leaves nothing behind.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let name = path.file_name().with_context(|| format!("{} names no file", path.display()))?;
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    std::fs::create_dir_all(folder).with_context(|| format!("making {}", folder.display()))?;
    let number = TEMPORARIES.fetch_add(1, Ordering::Relaxed);
    let temporary = folder.join(format!(".{}.{}.{}.partial", name.to_string_lossy(), std::process::id(), number));
    let written = std::fs::write(&temporary, bytes).and_then(|_| std::fs::rename(&temporary, path));
    if let Err(error) = written {
        let _ = std::fs::remove_file(&temporary);
        return Err(error).with_context(|| format!("writing {}", path.display()));
    }
    Ok(())
}

/// Puts the netlist that a corner's view is judged on at `corner`. A corner netlist has one
/// writer: an existing file with the contents of `source` is kept, and a different one is
/// refused, never replaced.
pub fn place_corner_netlist(source: &Path, corner: &Path) -> Result<()> {
    let wanted = std::fs::read(source).with_context(|| format!("reading {}", source.display()))?;
    if corner.exists() {
        let existing = std::fs::read(corner).with_context(|| format!("reading {}", corner.display()))?;
        if existing == wanted {
            return Ok(());
        }
        bail!(
            "{} exists and differs from {}, the netlist that this view's nodes ran on; a corner netlist is never replaced by another (remove it to make the corner again)",
            corner.display(),
            source.display()
        );
    }
    write_atomic(corner, &wanted)
}

/// Writes a view's files so that a reader may start the moment the view appears: the
/// corner netlist first, then the tables, and the view last, each whole under its final name.
pub fn publish_view(netlist: Option<(&Path, &Path)>, tables: Option<(&Path, &[u8])>, view: (&Path, &[u8])) -> Result<()> {
    if let Some((source, corner)) = netlist {
        place_corner_netlist(source, corner)?;
    }
    if let Some((path, bytes)) = tables {
        write_atomic(path, bytes)?;
    }
    write_atomic(view.0, view.1)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::sync::atomic::AtomicBool;

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ark_publish_{}_{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn partials(folder: &Path) -> Vec<PathBuf> {
        let mut found = Vec::new();
        for entry in std::fs::read_dir(folder).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                found.extend(partials(&path));
            } else if path.to_string_lossy().ends_with(".partial") {
                found.push(path);
            }
        }
        found
    }

    /// A reader that looks for the view as fast as it can never finds it before the netlist
    /// and the tables are whole, nor the view itself part-written.
    #[test]
    fn a_reader_that_starts_at_the_view_finds_every_file_whole() {
        let work = folder("reader");
        let source = work.join("schematic.sp");
        let netlist_text = "R1 a b 1k\n".repeat(200_000);
        std::fs::write(&source, &netlist_text).unwrap();
        let corner = work.join("netlist").join("corner.sp");
        let tables = work.join("views").join("view.tables.json");
        let view = work.join("views").join("view.lib");
        let tables_text = format!("[{}1]", "0.5, ".repeat(400_000));
        let view_text = format!("library (view) {{\n{}}}\n", "  /* line */\n".repeat(100_000));
        let done = AtomicBool::new(false);
        let (written, seen) = std::thread::scope(|scope| {
            let reader = scope.spawn(|| loop {
                let finished = done.load(Ordering::SeqCst);
                if view.exists() {
                    let read = |path: &Path| std::fs::read_to_string(path).unwrap_or_default();
                    let whole = read(&view) == view_text && read(&tables) == tables_text && read(&corner) == netlist_text;
                    return Some(whole);
                }
                if finished {
                    return None;
                }
            });
            let written = publish_view(Some((&source, &corner)), Some((&tables, tables_text.as_bytes())), (&view, view_text.as_bytes()));
            done.store(true, Ordering::SeqCst);
            (written, reader.join().unwrap())
        });
        written.unwrap();
        assert_eq!(seen, Some(true), "the reader found a file that was not whole (Some(false)) or never saw the view (None)");
        assert!(partials(&work).is_empty());
        std::fs::remove_dir_all(&work).unwrap();
    }

    #[test]
    fn a_different_corner_netlist_is_refused_and_no_view_is_written() {
        let work = folder("refused");
        let source = work.join("schematic.sp");
        std::fs::write(&source, "R1 a b 1k\n").unwrap();
        let corner = work.join("corner.sp");
        let view = work.join("view.lib");

        // absent: written; the same again: kept
        publish_view(Some((&source, &corner)), None, (&view, b"first")).unwrap();
        assert_eq!(std::fs::read_to_string(&corner).unwrap(), "R1 a b 1k\n");
        publish_view(Some((&source, &corner)), None, (&view, b"second")).unwrap();
        assert_eq!(std::fs::read_to_string(&view).unwrap(), "second");

        // another file under the corner's name, such as an aged netlist: refused, left as it
        // is, and the view not replaced
        std::fs::write(&corner, "R1 a b 1k\nVdv g gi 0.05\n").unwrap();
        let error = format!("{:#}", publish_view(Some((&source, &corner)), None, (&view, b"third")).unwrap_err());
        assert!(error.contains("is never replaced"), "{}", error);
        assert_eq!(std::fs::read_to_string(&corner).unwrap(), "R1 a b 1k\nVdv g gi 0.05\n");
        assert_eq!(std::fs::read_to_string(&view).unwrap(), "second");

        // a missing source fails too
        assert!(place_corner_netlist(&work.join("missing.sp"), &work.join("other.sp")).is_err());
        assert!(!work.join("other.sp").exists());
        std::fs::remove_dir_all(&work).unwrap();
    }

    #[test]
    fn a_failed_tables_write_leaves_no_view_and_no_partial_file() {
        let work = folder("failed");
        // a folder where the tables file should go cannot be replaced by a file
        let tables = work.join("view.tables.json");
        std::fs::create_dir_all(&tables).unwrap();
        let view = work.join("view.lib");
        assert!(publish_view(None, Some((&tables, b"[]")), (&view, b"view")).is_err());
        assert!(!view.exists());
        assert!(partials(&work).is_empty(), "{:?}", partials(&work));
        assert!(write_atomic(Path::new("/"), b"x").is_err());
        std::fs::remove_dir_all(&work).unwrap();
    }
}
