use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::extract::without_capacitors;
use crate::netlist::FlatNetlist;

/// A known difference between the kit's layout and its schematic, named by the layout
/// device and its nets. `extra` removes the device from the copy that netgen matches;
/// `size` gives it the schematic's value of one parameter there.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Excuse {
    pub device: String,
    pub model: String,
    pub nets: Vec<String>,
    pub kind: ExcuseKind,
    #[serde(default)]
    pub param: Option<String>,
    #[serde(default)]
    pub schematic_value: Option<String>,
    pub seen: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum ExcuseKind {
    Extra,
    Size,
}

/// Applies the excuses to a copy of the layout. Each must find its device with exactly
/// its model and nets, so an excuse cannot outlive the difference it names.
pub fn apply_excuses(layout: &FlatNetlist, excuses: &[Excuse]) -> Result<FlatNetlist> {
    let mut copy = layout.clone();
    for excuse in excuses {
        let Some(position) = copy.elements.iter().position(|element| element.name == excuse.device) else {
            bail!("excused device {} is not in the layout", excuse.device);
        };
        let element = &copy.elements[position];
        if element.model() != Some(excuse.model.as_str()) {
            bail!(
                "excused device {} is a {}, not a {}",
                excuse.device,
                element.model().unwrap_or("bare element"),
                excuse.model
            );
        }
        if element.nodes != excuse.nets {
            bail!("excused device {} sits on {:?}, not on {:?}", excuse.device, element.nodes, excuse.nets);
        }
        match excuse.kind {
            ExcuseKind::Extra => {
                copy.elements.remove(position);
            }
            ExcuseKind::Size => {
                let (Some(param), Some(value)) = (&excuse.param, &excuse.schematic_value) else {
                    bail!("size excuse of {} names no param and schematic_value", excuse.device);
                };
                let element = &mut copy.elements[position];
                let Some(token) = element
                    .tail
                    .iter_mut()
                    .find(|token| token.split('=').next().is_some_and(|name| name.eq_ignore_ascii_case(param)))
                else {
                    bail!("excused device {} has no {}", excuse.device, param);
                };
                *token = format!("{}={}", param, value);
            }
        }
    }
    Ok(copy)
}

/// What netgen concluded, with the lines that decided it.
#[derive(Debug, Clone, Serialize)]
pub struct MatchReport {
    pub matched: bool,
    pub findings: Vec<String>,
    pub report: PathBuf,
}

/// Reads netgen's report. A match needs its final line to say the circuits match
/// uniquely, with no property error and no pin list that netgen altered or failed.
pub fn judge_report(text: &str) -> Result<Vec<String>> {
    let Some(final_at) = text.rfind("Final result:") else {
        bail!("netgen's report has no final result");
    };
    let mut findings = Vec::new();
    let verdict = text[final_at..].lines().take(3).collect::<Vec<_>>().join(" ");
    if !verdict.contains("Circuits match uniquely.") {
        findings.push(verdict.trim().to_string());
    }
    for line in text.lines() {
        let line = line.trim();
        let bad = line.contains("Property errors were found")
            || line.contains("failed pin matching")
            || line.contains("altered to match")
            || line.contains("*** MISMATCH ***")
            || line.contains("Netlists do not match")
            || line.starts_with("Mismatch");
        if bad && !findings.iter().any(|seen| seen == line) {
            findings.push(line.to_string());
        }
    }
    Ok(findings)
}

/// Matches a layout netlist against a schematic in netgen with the kit's setup file.
/// Both are written flat in one dialect, the layout without its parasitic capacitors.
pub fn netgen_match(
    layout: &FlatNetlist,
    schematic: &FlatNetlist,
    setup: &Path,
    work: &Path,
) -> Result<MatchReport> {
    if layout.name != schematic.name {
        bail!("layout cell {} and schematic cell {} differ", layout.name, schematic.name);
    }
    if !setup.is_file() {
        bail!("netgen setup file {} is missing", setup.display());
    }
    std::fs::create_dir_all(work)?;
    let work = &std::fs::canonicalize(work)?;
    let layout_path = work.join("layout.sp");
    let schematic_path = work.join("schematic.sp");
    let report = work.join("netgen.out");
    std::fs::write(&layout_path, without_capacitors(layout).to_spice())?;
    std::fs::write(&schematic_path, schematic.to_spice())?;
    let _ = std::fs::remove_file(&report);

    let output = Command::new("netgen")
        .arg("-batch")
        .arg("lvs")
        .arg(format!("{} {}", schematic_path.display(), schematic.name))
        .arg(format!("{} {}", layout_path.display(), layout.name))
        .arg(setup)
        .arg(&report)
        .current_dir(work)
        .output()
        .context("starting netgen")?;
    std::fs::write(work.join("netgen.log"), [&output.stdout[..], &output.stderr[..]].concat())?;
    if !output.status.success() {
        bail!("netgen exited with {} (log in {})", output.status, work.join("netgen.log").display());
    }
    let text = std::fs::read_to_string(&report)
        .with_context(|| format!("netgen wrote no report at {}", report.display()))?;
    let findings = judge_report(&text)?;
    Ok(MatchReport { matched: findings.is_empty(), findings, report })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::flatten;

    const LAYOUT: &str = "\
.subckt pad A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.15
R1 Y VDD_Q sky130_fd_pr__res_generic_m1 w=0.26 l=10m
R2 Y VDD_Q sky130_fd_pr__res_generic_m1 w=0.26 l=10m
.ends
";

    fn excuse(kind: ExcuseKind) -> Excuse {
        Excuse {
            device: "R2".into(),
            model: "sky130_fd_pr__res_generic_m1".into(),
            nets: vec!["Y".into(), "VDD_Q".into()],
            kind,
            param: None,
            schematic_value: None,
            seen: "test".into(),
        }
    }

    #[test]
    fn extra_device_is_removed_by_name_model_and_nets() {
        let layout = flatten(LAYOUT, "pad").unwrap();
        let copy = apply_excuses(&layout, &[excuse(ExcuseKind::Extra)]).unwrap();
        assert_eq!(copy.elements.len(), 2);
        assert!(copy.elements.iter().all(|element| element.name != "R2"));

        let mut wrong_net = excuse(ExcuseKind::Extra);
        wrong_net.nets = vec!["Y".into(), "VDD".into()];
        assert!(apply_excuses(&layout, &[wrong_net]).is_err());
        let mut wrong_model = excuse(ExcuseKind::Extra);
        wrong_model.model = "sky130_fd_pr__res_generic_m2".into();
        assert!(apply_excuses(&layout, &[wrong_model]).is_err());
        let mut absent = excuse(ExcuseKind::Extra);
        absent.device = "R9".into();
        assert!(apply_excuses(&layout, &[absent]).is_err());
    }

    #[test]
    fn size_excuse_sets_the_schematic_value() {
        let layout = flatten(LAYOUT, "pad").unwrap();
        let mut size = excuse(ExcuseKind::Size);
        size.param = Some("w".into());
        size.schematic_value = Some("0.3".into());
        let copy = apply_excuses(&layout, &[size.clone()]).unwrap();
        let changed = copy.elements.iter().find(|element| element.name == "R2").unwrap();
        assert_eq!(changed.param("w"), Some("0.3"));
        size.param = Some("nf".into());
        assert!(apply_excuses(&layout, &[size]).is_err());
        assert!(apply_excuses(&layout, &[excuse(ExcuseKind::Size)]).is_err());
    }

    #[test]
    fn report_judge() {
        assert!(judge_report("Final result: \nCircuits match uniquely.\n").unwrap().is_empty());
        assert!(!judge_report("Final result: \nNetlists do not match.\n").unwrap().is_empty());
        let property = "Property errors were found.\nFinal result: \nCircuits match uniquely.\n";
        assert!(!judge_report(property).unwrap().is_empty());
        let pins = "Cell pin lists for a and b altered to match.\nFinal result: \nCircuits match uniquely.\n";
        assert!(!judge_report(pins).unwrap().is_empty());
        assert!(judge_report("LVS Done.\n").is_err());
        assert!(judge_report("").is_err());
    }
}
