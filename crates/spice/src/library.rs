use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

/// The lines of one `.lib NAME` ... `.endl` section of a model library, with every file that
/// they include given by its absolute path, for a deck to hold in place of `.lib FILE NAME`.
/// ngspice 45 reads the whole of the kit's combined library for a `.lib FILE NAME` line,
/// which took about 10 s a process, where the same section's lines load in under half a
/// second with the same results (doc/results.md, lib-section-1).
pub fn section(path: &Path, name: &str) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading model library {}", path.display()))?;
    let folder = path.parent().with_context(|| format!("{} has no folder", path.display()))?;
    let wanted = name.to_ascii_lowercase();
    let mut body: Option<Vec<String>> = None;
    let mut open: Option<String> = None;
    let mut found = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();
        match (head.as_str(), words.len()) {
            (".lib", 2) => {
                if let Some(current) = &open {
                    bail!("{} line {}: section {} opens inside section {}", path.display(), number + 1, words[1], current);
                }
                let section = words[1].to_ascii_lowercase();
                if section == wanted {
                    if found {
                        bail!("{}: section {} is defined twice", path.display(), name);
                    }
                    found = true;
                    body = Some(Vec::new());
                }
                open = Some(section);
                continue;
            }
            (".endl", _) => {
                if open.take().is_none() {
                    bail!("{} line {}: .endl outside a section", path.display(), number + 1);
                }
                continue;
            }
            _ => {}
        }
        if open.as_deref() != Some(wanted.as_str()) {
            continue;
        }
        let lines = body.as_mut().context("a section without its lines")?;
        lines.push(match head.as_str() {
            ".include" | ".inc" | ".lib" if words.len() >= 2 => absolute_include(line, &words, folder),
            _ => line.to_string(),
        });
    }
    if let Some(current) = open {
        bail!("{}: section {} is not closed by .endl", path.display(), current);
    }
    let lines = body.with_context(|| format!("{} has no section {}", path.display(), name))?;
    let mut block = format!("* section {} of {}\n", name, path.display());
    for line in lines {
        block.push_str(&line);
        block.push('\n');
    }
    Ok(block)
}

fn absolute_include(line: &str, words: &[&str], folder: &Path) -> String {
    let target = words[1].trim_matches(|c| c == '"' || c == '\'');
    if Path::new(target).is_absolute() {
        return line.to_string();
    }
    let resolved: PathBuf = folder.join(target);
    let mut rebuilt = vec![words[0].to_string(), resolved.display().to_string()];
    rebuilt.extend(words[2..].iter().map(|word| word.to_string()));
    rebuilt.join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::atomic::{AtomicUsize, Ordering};

    static MADE: AtomicUsize = AtomicUsize::new(0);

    fn library(text: &str) -> (PathBuf, PathBuf) {
        let number = MADE.fetch_add(1, Ordering::SeqCst);
        let folder = std::env::temp_dir().join(format!("ark_library_{}_{}", std::process::id(), number));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("models.lib.spice");
        std::fs::write(&path, text).unwrap();
        (folder, path)
    }

    const TEXT: &str = "\
* models
.lib tt_mm
.include mm/a.spice
.endl tt_mm

.LIB tt
.param corner_factor=1
.include continuous/a.spice
.inc \"/abs/b.spice\"
.lib other.spice ss
.endl tt

.lib ss
.include ss/a.spice
.endl ss
";

    #[test]
    fn section_lines_with_absolute_includes() {
        let (folder, path) = library(TEXT);
        let block = section(&path, "tt").unwrap();
        let expected = format!(
            "* section tt of {path}\n.param corner_factor=1\n.include {dir}/continuous/a.spice\n.inc \"/abs/b.spice\"\n.lib {dir}/other.spice ss\n",
            path = path.display(),
            dir = folder.display()
        );
        assert_eq!(block, expected);
        let ss = section(&path, "SS").unwrap();
        assert!(ss.ends_with(&format!(".include {}/ss/a.spice\n", folder.display())));
        assert!(!ss.contains("continuous"));
    }

    #[test]
    fn an_empty_section_is_empty() {
        let (_, path) = library(".lib tt\n.endl tt\n");
        assert_eq!(section(&path, "tt").unwrap().lines().count(), 1);
    }

    #[test]
    fn a_missing_or_broken_section_fails() {
        let (_, path) = library(TEXT);
        assert!(section(&path, "t").unwrap_err().to_string().contains("no section t"));
        assert!(section(&path, "ff").is_err());
        for text in [
            ".lib tt\n.include a.spice\n",
            ".lib tt\n.lib ss\n.endl ss\n.endl tt\n",
            ".endl tt\n.lib tt\n.endl tt\n",
            ".lib tt\n.endl tt\n.lib tt\n.endl tt\n",
        ] {
            let (_, path) = library(text);
            assert!(section(&path, "tt").is_err(), "{}", text);
        }
        assert!(section(Path::new("/nonexistent/models.lib"), "tt").is_err());
    }
}
