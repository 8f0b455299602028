use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// The ageing input file: the hot-carrier figures of each device model and the mission
/// profile of the stress run. Nothing in it is read from the kit.
#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct AgeingInput {
    pub mission: Mission,
    pub model: BTreeMap<String, ModelAgeing>,
}

/// How the pad is stressed: its supplies and temperature, the pin that toggles with its
/// period and input transition, the loaded pin and its capacitor, the mode (a `when` of the
/// pad's pins), and the ages at which the stress run is made again.
#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Mission {
    pub process: String,
    pub core: f64,
    pub io: f64,
    pub temp: f64,
    pub toggled: String,
    pub period_ns: f64,
    pub transition_ns: f64,
    pub loaded: String,
    pub load_pf: f64,
    pub mode: String,
    /// Ages (years) short of the target at which the stress run is made again on the
    /// netlist aged so far.
    pub steps: Vec<f64>,
}

/// One device model's figures. A is the shift after one year at the DC reference stress.
#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct ModelAgeing {
    /// Threshold shift (V): A and time exponent.
    pub vth_a: f64,
    pub vth_n: f64,
    /// Relative drain-current loss, the total measured loss: A and time exponent.
    pub id_a: f64,
    pub id_n: f64,
    /// Field exponent of the stress integral, |Id|^(1-m) |Isub|^m.
    pub m: f64,
    /// DC reference stress at which A and n hold, as magnitudes (V).
    pub reference_vgs: f64,
    pub reference_vds: f64,
    /// Share of life that the pad is switching.
    pub duty: f64,
    /// Supply whose value is the device's |Vgs| = |Vds| for its Id0 and gm0: "core" or "io".
    pub supply: String,
}

impl AgeingInput {
    pub fn load(path: &Path) -> Result<AgeingInput> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading the ageing input {}", path.display()))?;
        AgeingInput::from_str(&text).with_context(|| format!("ageing input {}", path.display()))
    }

    pub fn from_str(text: &str) -> Result<AgeingInput> {
        let input: AgeingInput = toml::from_str(text).context("parsing the ageing input")?;
        input.validate()?;
        Ok(input)
    }

    /// Ranges of every figure; a value outside stops with the model's name.
    pub fn validate(&self) -> Result<()> {
        let mission = &self.mission;
        let finite_in = |what: &str, value: f64, low: f64, high: f64| -> Result<()> {
            if !(value.is_finite() && value >= low && value <= high) {
                bail!("mission {} is {}, outside {} to {}", what, value, low, high);
            }
            Ok(())
        };
        finite_in("core supply (V)", mission.core, 0.5, 6.0)?;
        finite_in("I/O supply (V)", mission.io, 0.5, 6.0)?;
        finite_in("temperature (C)", mission.temp, -55.0, 175.0)?;
        finite_in("toggle period (ns)", mission.period_ns, 0.1, 1e6)?;
        finite_in("input transition (ns)", mission.transition_ns, 0.001, mission.period_ns / 4.0)?;
        finite_in("load (pF)", mission.load_pf, 0.0, 1e4)?;
        if !matches!(mission.process.as_str(), "tt" | "ss" | "ff") {
            bail!("mission process '{}' is not one of tt, ss, ff", mission.process);
        }
        if mission.steps.iter().any(|step| !(step.is_finite() && *step > 0.0)) || mission.steps.windows(2).any(|two| !(two[1] > two[0])) {
            bail!("mission steps {:?} must be positive ages, each above the one before", mission.steps);
        }
        if self.model.is_empty() {
            bail!("the ageing input names no device model");
        }
        for (name, model) in &self.model {
            let check = |what: &str, value: f64, low: f64, high: f64, open_low: bool| -> Result<()> {
                let above = if open_low { value > low } else { value >= low };
                if !(value.is_finite() && above && value <= high) {
                    let bracket = if open_low { "above" } else { "from" };
                    bail!("{}: {} is {}, outside {} {} to {}", name, what, value, bracket, low, high);
                }
                Ok(())
            };
            check("vth_a (V)", model.vth_a, 0.0, 1.0, false)?;
            check("vth_n", model.vth_n, 0.0, 1.0, true)?;
            check("id_a", model.id_a, 0.0, 0.5, false)?;
            check("id_n", model.id_n, 0.0, 1.0, true)?;
            check("m", model.m, 1.0, 10.0, false)?;
            check("reference_vgs (V)", model.reference_vgs, 0.0, 10.0, true)?;
            check("reference_vds (V)", model.reference_vds, 0.0, 10.0, true)?;
            check("duty", model.duty, 0.0, 1.0, false)?;
            if !matches!(model.supply.as_str(), "core" | "io") {
                bail!("{}: supply '{}' is neither core nor io", name, model.supply);
            }
        }
        Ok(())
    }

    /// The figures of a device model; a model that the file lacks stops with its name.
    pub fn of(&self, model: &str) -> Result<&ModelAgeing> {
        self.model
            .get(model)
            .with_context(|| format!("the ageing input has no figures for the pad's device model {}", model))
    }

    /// Fails, naming them, when the file lacks any of the pad's device models.
    pub fn covers(&self, models: &std::collections::BTreeSet<String>) -> Result<()> {
        let missing: Vec<&str> = models.iter().filter(|model| !self.model.contains_key(*model)).map(String::as_str).collect();
        if !missing.is_empty() {
            bail!("the ageing input has no figures for the pad's device models {}", missing.join(", "));
        }
        Ok(())
    }

    /// The supply voltage of a model's Id0 and gm0.
    pub fn supply_volts(&self, model: &str) -> Result<f64> {
        Ok(match self.of(model)?.supply.as_str() {
            "core" => self.mission.core,
            _ => self.mission.io,
        })
    }
}
