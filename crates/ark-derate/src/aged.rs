//! The aged netlists of a view: one netlist a node age above 0, and the aged corner's own,
//! all written by one run of the ageing before any aged node or view needs them.

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use characterise::config::Modes;
use characterise::derate::AgedNetlists;
use characterise::pad::Pad;

use crate::{kit_liberty, models, CELL};

/// The model whose threshold exponent interpolates in age: the output driver's nfets dominate
/// the drive loss.
pub const AGE_EXPONENT_MODEL: &str = "sky130_fd_pr__nfet_g5v0d10v5";

/// The time exponent n of an ageing input, in which age is interpolated (t^n).
pub fn exponent(input: &ageing::input::AgeingInput) -> Result<f64> {
    Ok(input.of(AGE_EXPONENT_MODEL)?.vth_n)
}

/// Where the netlist of the nodes at `age` goes: named by the netlist kind, the age and the
/// start of the ageing input's hash, so that two inputs never share a file.
pub fn node_netlist(build: &Path, kind: &str, age: f64, input_sha: &str) -> PathBuf {
    build.join("netlist").join("aged").join(format!("{}_{}y_{}.sp", kind, age, &input_sha[..12.min(input_sha.len())]))
}

/// Ages `fresh` with the ageing input at `input` to every age of `node_ages` (the stencil's
/// age nodes above 0) and, when `corner` is given, to the corner's age: one run of the
/// ageing, whose shared steps run once (`ageing::run::age_to_each`). Writes each node
/// netlist (`node_netlist`), and the corner's netlist with its report at
/// `build/netlist/{corner}.sp`, the one place an aged corner netlist is written. Returns the
/// node netlists with the input's exponent.
pub fn age_for_view(
    input: &Path,
    fresh: &Path,
    kind: &str,
    node_ages: &[f64],
    corner: Option<(&str, f64)>,
    modes: &Modes,
    build: &Path,
) -> Result<AgedNetlists> {
    let file = ageing::input::AgeingInput::load(input)?;
    let input_sha = characterise::flow::file_sha256(input)?;
    let text = std::fs::read_to_string(fresh).with_context(|| format!("reading {}", fresh.display()))?;
    let mut ages: Vec<f64> = node_ages.to_vec();
    if let Some((_, age)) = corner {
        if !ages.contains(&age) {
            ages.push(age);
        }
    }
    if ages.iter().any(|age| !(age.is_finite() && *age > 0.0)) {
        bail!("aged netlists are made for ages above 0 only ({:?})", ages);
    }
    ages.sort_by(f64::total_cmp);
    let kit = liberty::parse_file(&kit_liberty(&file.mission.process)?)?;
    let pad = Pad::from_kit(&kit, liberty::header_facts(&kit)?, &text, CELL)?;
    let models = models()?;
    // the stress decks include their netlist by this path from their own run folders
    let work = std::path::absolute(build.join("ageing").join(format!("{}_{}", kind, &input_sha[..12])))?;
    let setup = ageing::run::AgeSetup {
        pad: &pad,
        modes,
        models: &models,
        cell: CELL,
        instance: characterise::decks::INSTANCE,
        work: &work,
    };
    let label = format!("{} from {}", input.display(), fresh.display());
    let aged = match stored(&work, &key(input, fresh, &ages, &models)?)? {
        Some(aged) => {
            eprintln!("the ageing of {} to {:?} years is reused from {}", fresh.display(), ages, work.display());
            aged
        }
        None => {
            let aged = ageing::run::age_to_each(&file, &text, &ages, &setup, &label)?;
            store(&work, &key(input, fresh, &ages, &models)?, &aged)?;
            aged
        }
    };
    let mut netlists = Vec::new();
    for result in &aged {
        if node_ages.contains(&result.age) {
            let path = node_netlist(build, kind, result.age, &input_sha);
            characterise::publish::write_atomic(&path, result.text.as_bytes())?;
            // the decks include it by this path from their own run folders
            let path = std::fs::canonicalize(&path)?;
            eprintln!("aged netlist of the {}-year nodes: {}", result.age, path.display());
            netlists.push((result.age, path));
        }
        if let Some((name, age)) = corner {
            if result.age == age {
                write_corner(build, name, result)?;
            }
        }
    }
    Ok(AgedNetlists { exponent: exponent(&file)?, netlists })
}

/// The key of one run of the ageing: the input file's and the fresh netlist's contents, the
/// ages, the model files, the ngspice version and this program's own file, so that any change
/// of the ageing's code (a rebuilt program) runs the stress again.
fn key(input: &Path, fresh: &Path, ages: &[f64], models: &Path) -> Result<String> {
    let mut inputs = characterise::run::included_files(models)?;
    inputs.push(input.to_path_buf());
    inputs.push(fresh.to_path_buf());
    inputs.push(std::env::current_exe().context("finding this program's file")?);
    let description = format!("ageing to {:?} years, stress deck frame\0{}", ages, characterise::decks::FRAME);
    characterise::run::cache_key(&description, &inputs, &[], &characterise::run::ngspice_version()?)
}

/// The ageing that `work` holds under `key`, or None. A stored run that does not read back
/// whole fails.
fn stored(work: &Path, key: &str) -> Result<Option<Vec<ageing::run::Aged>>> {
    let key_path = work.join("key");
    if !key_path.is_file() || std::fs::read_to_string(&key_path)? != key {
        return Ok(None);
    }
    let path = work.join("aged.json");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let mut aged: Vec<ageing::run::Aged> = serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    for (number, result) in aged.iter_mut().enumerate() {
        let netlist = work.join(format!("aged{}.sp", number));
        result.text = std::fs::read_to_string(&netlist).with_context(|| format!("reading {}", netlist.display()))?;
    }
    Ok(Some(aged))
}

/// Keeps a run of the ageing under its key, the key written last.
fn store(work: &Path, key: &str, aged: &[ageing::run::Aged]) -> Result<()> {
    for (number, result) in aged.iter().enumerate() {
        characterise::publish::write_atomic(&work.join(format!("aged{}.sp", number)), result.text.as_bytes())?;
    }
    characterise::publish::write_atomic(&work.join("aged.json"), serde_json::to_string_pretty(aged)?.as_bytes())?;
    characterise::publish::write_atomic(&work.join("key"), key.as_bytes())
}

/// Writes an aged corner's netlist, its report and its device figures (`ark-derate age`).
pub fn write_corner(build: &Path, corner: &str, aged: &ageing::run::Aged) -> Result<PathBuf> {
    let (netlist_path, report_path, json_path) = ageing::run::corner_paths(build, corner);
    let report = ageing::run::report(aged, 10);
    characterise::publish::write_atomic(&json_path, serde_json::to_string_pretty(aged)?.as_bytes())?;
    characterise::publish::write_atomic(&report_path, report.as_bytes())?;
    characterise::publish::write_atomic(&netlist_path, aged.text.as_bytes())?;
    eprintln!("wrote {} with its report {}", netlist_path.display(), report_path.display());
    Ok(netlist_path)
}
