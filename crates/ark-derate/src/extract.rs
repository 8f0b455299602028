use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use spice::extract::{canonical, prepare_extraction, short_wire_resistors, Join, PreparedExtraction, Reductions, CAPACITOR_FIGURES};
use spice::lvs::{apply_excuses, netgen_match, Excuse};
use spice::netlist::{esd_note, flatten, map_small_esd, FlatNetlist};

use crate::{kit_spice, pdk_root};

pub const SCRIPT: &str = "scripts/magic/extract.tcl";
const SCRIPT_TEXT: &str = include_str!("../../../scripts/magic/extract.tcl");
pub const DEFAULT_CONFIG: &str = include_str!("../../../config/extraction.toml");
pub const REDUCED: &str = "gpiov2_extracted.sp";
pub const FULL: &str = "gpiov2_extracted_full.sp";
/// The reduced extraction with wire resistance on some nets (`extract --rc-from`).
pub const REDUCED_RC: &str = "gpiov2_extracted_rc.sp";
/// Work folder of `extract --rc-from`, beside the C-only one.
const RC_WORK: &str = "extract_rc";

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ExtractConfig {
    pub cell: String,
    /// Width of the two small ESD clamps as the layout draws them.
    pub layout_esd_width: f64,
    #[serde(default)]
    pub join: Vec<Join>,
    #[serde(default)]
    pub excuse: Vec<Excuse>,
}

impl ExtractConfig {
    pub fn load(path: &Path) -> Result<ExtractConfig> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
    }

    pub fn embedded() -> Result<ExtractConfig> {
        toml::from_str(DEFAULT_CONFIG).context("embedded config/extraction.toml")
    }
}

/// What `extract` did, kept beside its output so that `run` characterises only a matched netlist.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ExtractReport {
    pub magic_key: String,
    pub magic_seconds: Option<f64>,
    pub floating_capacitors: usize,
    pub merged_fingers: usize,
    pub zero_capacitors: usize,
    pub dangling_capacitors: usize,
    pub full_counts: BTreeMap<String, usize>,
    pub reduced_counts: BTreeMap<String, usize>,
    pub joined: Vec<String>,
    pub excused: Vec<String>,
    pub matched: bool,
    pub findings: Vec<String>,
    pub netgen_report: PathBuf,
    pub reduced_sha256: Option<String>,
}

fn sha256_hex(bytes: &[u8]) -> String {
    format!("{:x}", Sha256::digest(bytes))
}

fn magic_version() -> Result<String> {
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "--version"])
        .output()
        .context("running magic --version; is Magic installed?")?;
    let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || text.is_empty() {
        bail!("magic --version printed no version");
    }
    Ok(text)
}

fn magicrc() -> Result<PathBuf> {
    Ok(pdk_root()?.join("libs.tech/magic/sky130A.magicrc"))
}

fn netgen_setup() -> Result<PathBuf> {
    Ok(pdk_root()?.join("libs.tech/netgen/sky130A_setup.tcl"))
}

/// Key of a Magic run: the script, the kit's set-up file, Magic's version and every
/// layout file of the I/O and device libraries.
fn magic_key() -> Result<String> {
    let mut hasher = Sha256::new();
    hasher.update(SCRIPT_TEXT.as_bytes());
    let rc = magicrc()?;
    hasher.update(std::fs::read(&rc).with_context(|| format!("reading {}", rc.display()))?);
    hasher.update(magic_version()?.as_bytes());
    for library in ["sky130_fd_io", "sky130_fd_pr"] {
        let folder = pdk_root()?.join("libs.ref").join(library).join("mag");
        let mut files: Vec<PathBuf> = std::fs::read_dir(&folder)
            .with_context(|| format!("listing {}", folder.display()))?
            .map(|entry| entry.map(|entry| entry.path()))
            .collect::<std::io::Result<_>>()?;
        files.sort();
        for file in files {
            hasher.update(file.to_string_lossy().as_bytes());
            hasher.update(std::fs::read(&file)?);
        }
    }
    Ok(format!("{:x}", hasher.finalize()))
}

/// Runs Magic on the kit's layout, or reuses its netlist when the key is unchanged.
fn run_magic(cell: &str, work: &Path, force: bool) -> Result<(PathBuf, String, Option<f64>)> {
    let key = magic_key()?;
    let spice = work.join(format!("{}.spice", cell));
    let stamp = work.join("magic.key");
    if !force && spice.is_file() && std::fs::read_to_string(&stamp).ok().as_deref() == Some(key.as_str()) {
        eprintln!("reusing {} (same Magic key)", spice.display());
        return Ok((spice, key, None));
    }
    let _ = std::fs::remove_dir_all(work);
    std::fs::create_dir_all(work.join("ext"))?;
    let work = std::fs::canonicalize(work)?;
    let script = work.join("extract.tcl");
    std::fs::write(&script, SCRIPT_TEXT)?;
    let started = std::time::Instant::now();
    eprintln!("extracting {} with Magic", cell);
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(magicrc()?)
        .arg(&script)
        .current_dir(&work)
        .env("ARK_CELL", cell)
        .env("ARK_WORK", &work)
        .env("PDK_ROOT", pdk_root()?.parent().context("PDK_ROOT has no parent")?)
        .output()
        .context("starting magic")?;
    let seconds = started.elapsed().as_secs_f64();
    let log = [&output.stdout[..], &output.stderr[..]].concat();
    std::fs::write(work.join("magic.log"), &log)?;
    let text = String::from_utf8_lossy(&log);
    if !output.status.success() || !text.contains("ark-derate: extraction written") {
        bail!("Magic did not finish the extraction (log in {})", work.join("magic.log").display());
    }
    let spice = work.join(format!("{}.spice", cell));
    if !spice.is_file() {
        bail!("Magic wrote no netlist at {}", spice.display());
    }
    std::fs::write(work.join("magic.key"), &key)?;
    Ok((spice, key, Some(seconds)))
}

fn header(config: &ExtractConfig, substitutions: &[String], reductions: Option<&Reductions>, rc: Option<&RcSource>) -> String {
    let mut text = match rc {
        None => format!(
            "* {} extracted C-only by Magic from $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/mag/{}.mag\n\
             * with the kit's sky130A.magicrc and {}, written by ark-derate extract.\n*\n",
            config.cell, config.cell, SCRIPT
        ),
        Some(source) => format!(
            "* {} extracted by Magic from $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/mag/{}.mag with the kit's\n\
             * sky130A.magicrc, with wire resistance (extresist) on the nets of some cells and C only on the\n\
             * rest, read from {} (sha256 {}) by ark-derate extract --rc-from.\n\
             * {} wire resistors; matched in netgen with them shorted.\n*\n",
            config.cell, config.cell, source.path.display(), source.sha256, source.wire_resistors
        ),
    };
    for join in &config.join {
        text.push_str(&format!("* {} joins its separately drawn pieces {}\n", join.net, join.pieces.join(", ")));
    }
    text.push_str(&format!(
        "* Cards in canonical order and numbered in it; capacitors rounded to {} significant figures,\n\
         * zero-valued ones left out (spice::extract::canonical).\n",
        CAPACITOR_FIGURES
    ));
    match reductions {
        Some(reductions) => text.push_str(&format!(
            "* Exact reductions: {} parallel fingers merged, {} dangling capacitors dropped.\n",
            reductions.merged_fingers, reductions.dangling_capacitors
        )),
        None => text.push_str("* Full extraction, no reduction.\n"),
    }
    text.push_str("*\n");
    text.push_str(&esd_note(substitutions, config.layout_esd_width));
    text.push('\n');
    text
}

/// Extracts, reduces and matches the pad's layout. The two netlists are written only
/// after netgen has matched the reduced one against the kit schematic.
pub fn extract(config: &ExtractConfig, build: &Path, force: bool) -> Result<ExtractReport> {
    let work = build.join("extract");
    let (spice, magic_key, magic_seconds) = run_magic(&config.cell, &work, force)?;
    let kit_text = std::fs::read_to_string(kit_spice()?)?;
    let schematic = flatten(&kit_text, &config.cell)?;
    let PreparedExtraction { mut full, mut reduced, reductions, floating, zero_capacitors } =
        prepare_extraction(&std::fs::read_to_string(&spice)?, &config.cell, &config.join, &schematic.ports)?;

    let layout_copy = apply_excuses(&reduced, &config.excuse)?;
    let matched = netgen_match(&layout_copy, &schematic, &netgen_setup()?, &work.join("match"))?;
    let mut report = ExtractReport {
        magic_key,
        magic_seconds,
        floating_capacitors: floating,
        merged_fingers: reductions.merged_fingers,
        zero_capacitors,
        dangling_capacitors: reductions.dangling_capacitors,
        full_counts: full.device_counts(),
        reduced_counts: reduced.device_counts(),
        joined: config.join.iter().flat_map(|join| join.pieces.iter().map(move |piece| format!("{} <- {}", join.net, piece))).collect(),
        excused: config.excuse.iter().map(|excuse| format!("{} {} on {:?}: {}", excuse.device, excuse.model, excuse.nets, excuse.seen)).collect(),
        matched: matched.matched,
        findings: matched.findings.clone(),
        netgen_report: matched.report.clone(),
        reduced_sha256: None,
    };
    let netlists = build.join("netlist");
    std::fs::create_dir_all(&netlists)?;
    for name in [REDUCED, FULL] {
        let _ = std::fs::remove_file(netlists.join(name));
    }
    if !matched.matched {
        std::fs::write(work.join("report.json"), serde_json::to_string_pretty(&report)?)?;
        bail!(
            "the extracted netlist does not match the kit schematic, so it is not written:\n  {}\n(netgen report in {})",
            matched.findings.join("\n  "),
            matched.report.display()
        );
    }

    let full_text = write_mapped(config, &mut full, None, None)?;
    let reduced_text = write_mapped(config, &mut reduced, Some(&reductions), None)?;
    std::fs::write(netlists.join(FULL), &full_text)?;
    std::fs::write(netlists.join(REDUCED), &reduced_text)?;
    report.reduced_sha256 = Some(sha256_hex(reduced_text.as_bytes()));
    std::fs::write(work.join("report.json"), serde_json::to_string_pretty(&report)?)?;
    Ok(report)
}

fn write_mapped(
    config: &ExtractConfig,
    netlist: &mut FlatNetlist,
    reductions: Option<&Reductions>,
    rc: Option<&RcSource>,
) -> Result<String> {
    let substitutions = map_small_esd(&mut netlist.elements, config.layout_esd_width)?;
    Ok(header(config, &substitutions, reductions, rc) + &netlist.to_spice())
}

/// A Magic netlist with wire resistance, as `extract --rc-from` read it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RcSource {
    pub path: PathBuf,
    pub sha256: String,
    pub wire_resistors: usize,
}

/// What `extract --rc-from` did, kept beside its output.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RcReport {
    pub source: RcSource,
    pub merged_fingers: usize,
    pub dangling_capacitors: usize,
    pub reduced_counts: BTreeMap<String, usize>,
    pub matched: bool,
    pub findings: Vec<String>,
    pub netgen_report: PathBuf,
    pub reduced_sha256: Option<String>,
}

/// Reads a Magic netlist that carries wire resistance on some nets (made by
/// scripts/magic/extract_rc.tcl and write_rc.tcl; see doc/results.md, rc-extract-1), reduces
/// it exactly as the C-only one, and matches it against the kit schematic in netgen with
/// every wire resistor shorted and the same excuses. The netlist is written only once it
/// matched.
pub fn extract_rc_from(config: &ExtractConfig, magic_spice: &Path, build: &Path) -> Result<RcReport> {
    let bytes = std::fs::read(magic_spice).with_context(|| format!("reading {}", magic_spice.display()))?;
    let text = String::from_utf8(bytes.clone()).with_context(|| format!("{} is not UTF-8", magic_spice.display()))?;
    let kit_text = std::fs::read_to_string(kit_spice()?)?;
    let schematic = flatten(&kit_text, &config.cell)?;
    let PreparedExtraction { mut reduced, reductions, .. } = prepare_extraction(&text, &config.cell, &config.join, &schematic.ports)?;
    let (mut shorted, wire_resistors) = short_wire_resistors(&reduced)?;
    if wire_resistors == 0 {
        bail!("{} holds no wire resistor; it is not a resistance extraction", magic_spice.display());
    }
    canonical(&mut shorted)?;
    let work = build.join(RC_WORK);
    std::fs::create_dir_all(&work)?;
    let layout_copy = apply_excuses(&shorted, &config.excuse)?;
    let matched = netgen_match(&layout_copy, &schematic, &netgen_setup()?, &work.join("match"))?;
    let source = RcSource { path: magic_spice.to_path_buf(), sha256: sha256_hex(&bytes), wire_resistors };
    let mut report = RcReport {
        source: source.clone(),
        merged_fingers: reductions.merged_fingers,
        dangling_capacitors: reductions.dangling_capacitors,
        reduced_counts: reduced.device_counts(),
        matched: matched.matched,
        findings: matched.findings.clone(),
        netgen_report: matched.report.clone(),
        reduced_sha256: None,
    };
    let netlists = build.join("netlist");
    std::fs::create_dir_all(&netlists)?;
    let _ = std::fs::remove_file(netlists.join(REDUCED_RC));
    if !matched.matched {
        std::fs::write(work.join("report.json"), serde_json::to_string_pretty(&report)?)?;
        bail!(
            "the resistance extraction with its wire resistors shorted does not match the kit schematic:\n  {}\n(netgen report in {})",
            matched.findings.join("\n  "),
            matched.report.display()
        );
    }
    let reduced_text = write_mapped(config, &mut reduced, Some(&reductions), Some(&source))?;
    characterise::publish::write_atomic(&netlists.join(REDUCED_RC), reduced_text.as_bytes())?;
    report.reduced_sha256 = Some(sha256_hex(reduced_text.as_bytes()));
    std::fs::write(work.join("report.json"), serde_json::to_string_pretty(&report)?)?;
    Ok(report)
}

/// The resistance extraction, once its report says that it matched and it is unchanged since.
pub fn matched_rc_netlist(build: &Path) -> Result<PathBuf> {
    checked_netlist(build, RC_WORK, REDUCED_RC, "resistance extraction", "ark-derate extract --rc-from")
}

/// The reduced netlist, once its extraction report says that it matched and it is unchanged since.
pub fn matched_netlist(build: &Path) -> Result<PathBuf> {
    checked_netlist(build, "extract", REDUCED, "extracted netlist", "ark-derate extract")
}

/// What both extraction reports say of their match.
#[derive(Deserialize)]
struct MatchState {
    matched: bool,
    findings: Vec<String>,
    reduced_sha256: Option<String>,
}

fn checked_netlist(build: &Path, work: &str, file: &str, what: &str, command: &str) -> Result<PathBuf> {
    let report_path = build.join(work).join("report.json");
    let text = std::fs::read_to_string(&report_path)
        .with_context(|| format!("no {} report at {}; run {}", what, report_path.display(), command))?;
    let report: MatchState = serde_json::from_str(&text).with_context(|| report_path.display().to_string())?;
    if !report.matched {
        bail!("the {} did not match the kit schematic: {:?}", what, report.findings);
    }
    let path = build.join("netlist").join(file);
    let bytes = std::fs::read(&path).with_context(|| format!("reading {}", path.display()))?;
    if report.reduced_sha256.as_deref() != Some(sha256_hex(&bytes).as_str()) {
        bail!("{} has changed since it was matched; run {} again", path.display(), command);
    }
    Ok(path)
}
