use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use characterise::decks::{DeckContext, Mission, Numerics};
use characterise::config::Modes;
use characterise::pad::{Node, Pad};
use characterise::run::SPICEINIT;

use crate::input::AgeingInput;
use crate::netlist::{aged_netlist, transistors, Transistor};
use crate::shift::{shift, Shift};
use crate::stress::{duty_weighted, mean_rate, rate};

// NGSPICE

/// Runs one deck in its own folder, single-threaded, and returns what ngspice printed. A
/// failed exit, an error line or a missing model fails.
pub fn run_deck(folder: &Path, deck: &str) -> Result<String> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder)?;
    std::fs::write(folder.join("deck.sp"), deck)?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("starting ngspice; is ngspice installed?")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("ngspice.log"), &text)?;
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("could not find a valid modelname") || lower.starts_with("error") || lower.contains("timestep too small") {
            bail!("ngspice in {}: {}", folder.display(), line.trim());
        }
    }
    if !output.status.success() {
        bail!("ngspice failed in {} ({})", folder.display(), output.status);
    }
    Ok(text)
}

/// Values that `print` gave for scalar vectors, as `name = value` lines, by lowercase name.
pub fn printed(text: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        if let Ok(number) = value.trim().parse::<f64>() {
            values.insert(name.trim().to_ascii_lowercase(), number);
        }
    }
    values
}

/// The vectors of an ASCII rawfile that ngspice's `write` made: names, and each vector's
/// values. A file that is cut short or holds a value that is no number fails.
pub fn read_raw(text: &str) -> Result<(Vec<String>, Vec<Vec<f64>>)> {
    let mut lines = text.lines();
    let mut variables = None;
    let mut points = None;
    for line in lines.by_ref() {
        if let Some(count) = line.strip_prefix("No. Variables:") {
            variables = Some(count.trim().parse::<usize>().context("the rawfile's variable count")?);
        } else if let Some(count) = line.strip_prefix("No. Points:") {
            points = Some(count.trim().parse::<usize>().context("the rawfile's point count")?);
        } else if line.starts_with("Variables:") {
            break;
        }
    }
    let (variables, points) = match (variables, points) {
        (Some(variables), Some(points)) if variables > 0 && points > 0 => (variables, points),
        _ => bail!("the rawfile gives no variable or point count"),
    };
    let mut names = Vec::with_capacity(variables);
    for line in lines.by_ref() {
        if line.starts_with("Values:") {
            break;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() >= 2 {
            // `write` names a saved device current i(@m...[id])
            let name = fields[1].to_ascii_lowercase();
            let bare = name.strip_prefix("i(").and_then(|inner| inner.strip_suffix(')')).map(str::to_string);
            names.push(bare.unwrap_or(name));
        }
    }
    if names.len() != variables {
        bail!("the rawfile lists {} variables of {}", names.len(), variables);
    }
    let tokens: Vec<&str> = lines.flat_map(str::split_whitespace).collect();
    if tokens.len() != points * (variables + 1) {
        bail!("the rawfile holds {} values where {} points of {} variables need {}", tokens.len(), points, variables, points * (variables + 1));
    }
    let mut columns = vec![Vec::with_capacity(points); variables];
    for (point, chunk) in tokens.chunks(variables + 1).enumerate() {
        if chunk[0].parse::<usize>().ok() != Some(point) {
            bail!("the rawfile's point {} is numbered {}", point, chunk[0]);
        }
        for (column, token) in chunk[1..].iter().enumerate() {
            let value: f64 = token.parse().with_context(|| format!("the rawfile's value {} is no number", token))?;
            columns[column].push(value);
        }
    }
    Ok((names, columns))
}

/// ngspice's vector of a kit transistor's quantity inside the deck's pad instance.
pub fn device_vector(instance: &str, device: &Transistor, quantity: &str) -> String {
    format!("@m.{}.{}.m{}[{}]", instance.to_ascii_lowercase(), device.name.to_ascii_lowercase(), device.model, quantity)
}

// OPERATING POINTS OF SINGLE DEVICES

/// Id, Isub and gm of a single device at a bias, source and bulk on a rail.
#[derive(Clone, Copy, Debug, Serialize)]
pub struct Operating {
    pub id: f64,
    pub isub: f64,
    pub gm: f64,
}

/// One device of each distinct model and parameter set in `devices`, each at its own
/// |Vgs| and |Vds|, in one operating point. Returns the results by `size_key`.
pub fn operating_points(models: &str, temp: f64, devices: &[(Transistor, f64, f64)], folder: &Path) -> Result<BTreeMap<String, Operating>> {
    let mut keys: Vec<(String, &Transistor, f64, f64)> = Vec::new();
    for (device, gate, drain) in devices {
        let key = size_key(device, *gate, *drain);
        if !keys.iter().any(|(other, _, _, _)| *other == key) {
            keys.push((key, device, *gate, *drain));
        }
    }
    let mut lines = vec!["* hot-carrier operating points of single devices".to_string(), models.to_string(), format!(".temp {}", temp)];
    let mut prints = Vec::new();
    for (number, (_, device, gate, drain)) in keys.iter().enumerate() {
        // an nfet's source and bulk at 0, a pfet's at the larger of its two biases
        let card = if device.pmos {
            let top = gate.max(*drain);
            lines.push(format!("Vs{} s{} 0 DC {}", number, number, top));
            lines.push(format!("Vg{} g{} 0 DC {}", number, number, top - gate));
            lines.push(format!("Vd{} d{} 0 DC {}", number, number, top - drain));
            format!("Xd{} d{} g{} s{} s{} {} {}", number, number, number, number, number, device.model, device.params.join(" "))
        } else {
            lines.push(format!("Vg{} g{} 0 DC {}", number, number, gate));
            lines.push(format!("Vd{} d{} 0 DC {}", number, number, drain));
            format!("Xd{} d{} g{} 0 0 {} {}", number, number, number, device.model, device.params.join(" "))
        };
        lines.push(card);
        let name = Transistor { name: format!("xd{}", number), ..(*device).clone() };
        prints.push(format!("print {} {} {}", device_vector_bare(&name, "id"), device_vector_bare(&name, "isub"), device_vector_bare(&name, "gm")));
    }
    lines.push(".control".to_string());
    lines.push("set num_threads=1".to_string());
    lines.push("op".to_string());
    lines.extend(prints);
    lines.push(".endc".to_string());
    lines.push(".end".to_string());
    let text = run_deck(folder, &(lines.join("\n") + "\n"))?;
    let values = printed(&text);
    let mut found = BTreeMap::new();
    for (number, (key, device, _, _)) in keys.iter().enumerate() {
        let name = Transistor { name: format!("xd{}", number), ..(*device).clone() };
        let value = |quantity: &str| -> Result<f64> {
            let vector = device_vector_bare(&name, quantity).to_ascii_lowercase();
            let value = values.get(&vector).copied().with_context(|| format!("ngspice printed no {} in {}", vector, folder.display()))?;
            Ok(value.abs())
        };
        found.insert(key.clone(), Operating { id: value("id")?, isub: value("isub")?, gm: value("gm")? });
    }
    Ok(found)
}

fn device_vector_bare(device: &Transistor, quantity: &str) -> String {
    format!("@m.{}.m{}[{}]", device.name.to_ascii_lowercase(), device.model, quantity)
}

/// A device's model, parameters and bias, which decide its operating point.
pub fn size_key(device: &Transistor, gate: f64, drain: f64) -> String {
    format!("{} {} at |Vgs| {} V, |Vds| {} V", device.model, device.params.join(" "), gate, drain)
}

// THE AGED NETLIST

/// What the ageing of one device came to.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DeviceAgeing {
    pub name: String,
    pub model: String,
    /// D of each stress run, in step order.
    pub duty_weighted: Vec<f64>,
    /// The accumulated stress product, D t summed over the steps (years at the DC
    /// reference stress).
    pub stress: f64,
    pub shift: Shift,
}

/// What `age` wrote.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Aged {
    pub age: f64,
    pub steps: Vec<f64>,
    pub devices: Vec<DeviceAgeing>,
    /// Models whose Isub was zero at every sample of every device in a stress run.
    pub no_isub: Vec<String>,
    /// The aged netlist.
    #[serde(skip)]
    pub text: String,
}

/// Where the stress runs happen and on what.
pub struct AgeSetup<'a> {
    pub pad: &'a Pad,
    pub modes: &'a Modes,
    /// The model library whose process section the decks hold.
    pub models: &'a Path,
    pub cell: &'a str,
    /// The deck's instance name of the pad.
    pub instance: &'a str,
    pub work: &'a Path,
}

/// Ages a fresh netlist to `age` years (`age_to_each` with one age).
pub fn age(input: &AgeingInput, fresh: &str, target: f64, setup: &AgeSetup, label: &str) -> Result<Aged> {
    age_to_each(input, fresh, &[target], setup, label)?.pop().context("the ageing gave no netlist")
}

/// The ages at which the stress runs of a netlist aged to `target` take place: the mission's
/// steps short of `target`, then `target` itself.
pub fn chain(steps: &[f64], target: f64) -> Vec<f64> {
    let mut chain: Vec<f64> = steps.iter().copied().filter(|step| *step < target).collect();
    chain.push(target);
    chain
}

/// Where a chain of stress runs stands after one of its steps.
#[derive(Clone)]
struct Reached {
    steps: Vec<f64>,
    stress: Vec<f64>,
    weights: Vec<Vec<f64>>,
    shifts: Vec<Shift>,
    text: String,
    no_isub: BTreeSet<String>,
}

/// Ages a fresh netlist to each age of `targets`, returned in that order. Each age is reached
/// through its own chain (`chain`): each step's stress run takes the netlist aged to the step
/// before, and each device accumulates D t. A step that two chains share (the same ages up to
/// it) runs once, so the netlist of an age never depends on the other ages asked for. The
/// gate source of each device is the larger of the threshold shift and the gm-converted
/// current loss. While a stress run lasts it takes one worker of the shared pool, when there
/// is one.
pub fn age_to_each(input: &AgeingInput, fresh: &str, targets: &[f64], setup: &AgeSetup, label: &str) -> Result<Vec<Aged>> {
    if targets.is_empty() {
        bail!("no age to age the netlist to");
    }
    for target in targets {
        if !(target.is_finite() && *target > 0.0) {
            bail!("age {} years is not positive", target);
        }
    }
    // the stress decks include their netlist by a path under `work` from their own run folders
    if !setup.work.is_absolute() {
        bail!("the ageing's work folder {} must be an absolute path", setup.work.display());
    }
    let devices = transistors(fresh, setup.cell)?;
    let models: BTreeSet<String> = devices.iter().map(|device| device.model.clone()).collect();
    input.covers(&models)?;
    let mission = &input.mission;
    let library = spice::library::section(setup.models, &mission.process)?;

    // REFERENCE STRESS AND FRESH DEVICES
    let mut at_reference = Vec::new();
    let mut at_supply = Vec::new();
    for device in &devices {
        let figures = input.of(&device.model)?;
        let supply = input.supply_volts(&device.model)?;
        at_reference.push((device.clone(), figures.reference_vgs, figures.reference_vds));
        at_supply.push((device.clone(), supply, supply));
    }
    let reference = operating_points(&library, mission.temp, &at_reference, &setup.work.join("reference"))?;
    let fresh_points = operating_points(&library, mission.temp, &at_supply, &setup.work.join("fresh"))?;

    let node = Node { process: mission.process.clone(), core: mission.core, io: mission.io, temp: mission.temp, age: 0.0 };
    let start = Reached {
        steps: Vec::new(),
        stress: vec![0.0; devices.len()],
        weights: vec![Vec::new(); devices.len()],
        shifts: Vec::new(),
        text: fresh.to_string(),
        no_isub: BTreeSet::new(),
    };
    let mut reached: Vec<Reached> = vec![start];
    let mut runs = 0usize;
    let mut results = Vec::new();
    for &target in targets {
        let steps = chain(&mission.steps, target);
        // the longest chain already run that this one begins with
        let mut from = reached
            .iter()
            .filter(|done| done.steps.len() <= steps.len() && steps[..done.steps.len()] == done.steps[..])
            .max_by_key(|done| done.steps.len())
            .cloned()
            .context("no start for the chain")?;
        for &step in &steps[from.steps.len()..] {
            let before = from.steps.last().copied().unwrap_or(0.0);
            // STRESS RUN ON THE NETLIST AGED SO FAR
            let folder = setup.work.join(format!("stress{}", runs));
            runs += 1;
            std::fs::create_dir_all(&folder)?;
            let netlist = folder.join("netlist.sp");
            std::fs::write(&netlist, &from.text)?;
            let empty = BTreeMap::new();
            let drivers = BTreeMap::new();
            // Sparse, because KLU finds no usable operating point once the gates have sources
            let context = DeckContext {
                numerics: Numerics { klu: false, ..Numerics::SIGNOFF },
                trtol_by_type: BTreeMap::new(),
                pad: setup.pad,
                modes: setup.modes,
                models: setup.models.display().to_string(),
                netlist: netlist.display().to_string(),
                pin_caps: &empty,
                drivers: &drivers,
            };
            let profile = Mission {
                node: &node,
                mode: &mission.mode,
                toggled: &mission.toggled,
                period: mission.period_ns * 1e-9,
                transition: mission.transition_ns * 1e-9,
                loaded: &mission.loaded,
                load: mission.load_pf * 1e-12,
            };
            let mut vectors = Vec::new();
            for device in &devices {
                vectors.push(device_vector(setup.instance, device, "id"));
                vectors.push(device_vector(setup.instance, device, "isub"));
            }
            let deck = context.stress_deck(&profile, &vectors, "stress.raw")?;
            {
                let _slot = characterise::run::shared_pool().map(|pool| pool.reserve());
                run_deck(&folder.join("run"), &deck)?;
            }
            let raw_path = folder.join("run").join("stress.raw");
            let raw = std::fs::read_to_string(&raw_path).with_context(|| format!("reading the stress run's rawfile in {}", folder.display()))?;
            let (names, columns) = read_raw(&raw).with_context(|| format!("the rawfile {}", raw_path.display()))?;
            // about 100 MB a step on the pad; its deck and log stay
            drop(raw);
            std::fs::remove_file(&raw_path)?;
            let column = |name: &str| -> Result<&Vec<f64>> {
                let index = names.iter().position(|other| other == name).with_context(|| format!("the stress run saved no {}", name))?;
                Ok(&columns[index])
            };
            let time = column("time")?;

            // DUTY-WEIGHTED STRESS OF EACH DEVICE
            let mut isub_seen: BTreeMap<&str, bool> = BTreeMap::new();
            for (index, device) in devices.iter().enumerate() {
                let figures = input.of(&device.model)?;
                let id = column(&device_vector(setup.instance, device, "id").to_ascii_lowercase())?;
                let isub = column(&device_vector(setup.instance, device, "isub").to_ascii_lowercase())?;
                *isub_seen.entry(device.model.as_str()).or_insert(false) |= isub.iter().any(|value| *value != 0.0);
                let mean = mean_rate(time, id, isub, figures.m, device.squares)
                    .with_context(|| format!("{} in the stress run at {} years", device.name, step))?;
                let at = reference.get(&size_key(device, figures.reference_vgs, figures.reference_vds)).context("a reference point is missing")?;
                let scale = rate(at.id, at.isub, figures.m, device.squares)?;
                let weight = duty_weighted(&device.name, mean, scale, figures.duty)?;
                from.weights[index].push(weight);
                from.stress[index] += weight * (step - before);
            }
            from.no_isub.extend(isub_seen.into_iter().filter(|(_, seen)| !seen).map(|(model, _)| model.to_string()));

            // SHIFTS AND THE NETLIST AGED TO THIS STEP
            from.shifts.clear();
            let mut by_name = BTreeMap::new();
            for (index, device) in devices.iter().enumerate() {
                let figures = input.of(&device.model)?;
                let supply = input.supply_volts(&device.model)?;
                let at = fresh_points.get(&size_key(device, supply, supply)).context("a fresh point is missing")?;
                let found = shift(&device.name, figures, from.stress[index], at.id, at.gm)?;
                by_name.insert(device.name.clone(), found.dv);
                from.shifts.push(found);
            }
            from.steps.push(step);
            let header = format!(
                "{} aged by ark-derate age to {} years through stress runs at {:?} years ({}).\nOne DC source in series with the gate of every transistor whose dV is above 0: V(gate) - V(inner gate)\n= dV for an nfet and the opposite for a pfet, dV the larger of the threshold shift and the current loss over gm.",
                setup.cell, step, from.steps, label
            );
            from.text = aged_netlist(fresh, setup.cell, &by_name, &header)?;
            reached.push(from.clone());
        }
        let devices = devices
            .iter()
            .zip(&from.shifts)
            .enumerate()
            .map(|(index, (device, shift))| DeviceAgeing {
                name: device.name.clone(),
                model: device.model.clone(),
                duty_weighted: from.weights[index].clone(),
                stress: from.stress[index],
                shift: shift.clone(),
            })
            .collect();
        results.push(Aged { age: target, steps, devices, no_isub: from.no_isub.iter().cloned().collect(), text: from.text.clone() });
    }
    Ok(results)
}

/// The largest gate sources first, as a short Markdown table.
pub fn report(aged: &Aged, count: usize) -> String {
    let mut order: Vec<&DeviceAgeing> = aged.devices.iter().collect();
    order.sort_by(|one, other| other.shift.dv.total_cmp(&one.shift.dv));
    let mut text = format!(
        "# Ageing to {} years\n\nStress runs at {:?} years. The {} largest gate sources of {} transistors:\n\n| Device | Model | D t (years) | dVth (mV) | loss (%) | dVg (mV) | dV (mV) |\n|---|---|---|---|---|---|---|\n",
        aged.age,
        aged.steps,
        count.min(order.len()),
        order.len()
    );
    for device in order.iter().take(count) {
        text.push_str(&format!(
            "| {} | {} | {:.4} | {:.2} | {:.3} | {:.2} | {:.2} |\n",
            device.name,
            device.model,
            device.stress,
            1e3 * device.shift.vth,
            100.0 * device.shift.loss,
            1e3 * device.shift.vg,
            1e3 * device.shift.dv
        ));
    }
    if aged.no_isub.is_empty() {
        text.push_str("\nEvery device model gave substrate current in the stress runs.\n");
    } else {
        text.push_str(&format!("\nModels whose substrate current was zero at every sample, so their devices got no stress: {}.\n", aged.no_isub.join(", ")));
    }
    text
}

/// Where `age` writes a corner's aged netlist and its report.
pub fn corner_paths(build: &Path, corner: &str) -> (PathBuf, PathBuf, PathBuf) {
    let folder = build.join("netlist");
    (folder.join(format!("{}.sp", corner)), folder.join(format!("{}.ageing.md", corner)), folder.join(format!("{}.ageing.json", corner)))
}

#[cfg(test)]
mod tests {
    use super::*;

    const RAW: &str = "Title: * stress\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\ti(@m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5[id])\tcurrent\n\t2\t@m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5[isub]\tcurrent\nValues:\n 0\t1.0e-9\n\t2.0e-3\n\t3.0e-9\n\n 1\t2.0e-9\n\t2.5e-3\n\t4.0e-9\n";

    #[test]
    fn a_rawfile_is_read_by_vector() {
        let (names, columns) = read_raw(RAW).unwrap();
        assert_eq!(names[1], "@m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5[id]");
        assert_eq!(columns[0], vec![1e-9, 2e-9]);
        assert_eq!(columns[2], vec![3e-9, 4e-9]);
    }

    #[test]
    fn a_cut_or_garbled_rawfile_fails() {
        assert!(read_raw(&RAW.replace("\t4.0e-9\n", "")).is_err());
        assert!(read_raw(&RAW.replace("4.0e-9", "4.0x-9")).is_err());
        assert!(read_raw(&RAW.replace("No. Points: 2", "No. Points: 3")).is_err());
        assert!(read_raw(&RAW.replace(" 1\t2.0e-9", " 7\t2.0e-9")).is_err());
        assert!(read_raw("").is_err());
    }

    #[test]
    fn printed_values_are_read_by_lowercase_name() {
        let values = printed("Circuit: x\n@m.xd0.msky130_fd_pr__nfet_g5v0d10v5[ID] = 1.709e-03\nnoise line\n");
        assert_eq!(values["@m.xd0.msky130_fd_pr__nfet_g5v0d10v5[id]"], 1.709e-3);
        assert_eq!(values.len(), 1);
    }
}
