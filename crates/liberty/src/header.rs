use anyhow::{anyhow, bail};

use crate::ast::{Complex, Group, Item, Value};

/// A unit attribute as written and its size in SI base units (s, V, A, W, ohm).
#[derive(Clone, Debug, PartialEq, serde::Serialize)]
pub struct Unit {
    pub text: String,
    pub scale: f64,
}

#[derive(Clone, Debug, PartialEq, serde::Serialize)]
pub struct CapacitiveLoadUnit {
    pub value: f64,
    pub unit: String,
    pub farads: f64, // farads per unit
}

#[derive(Clone, Debug, serde::Serialize)]
pub struct HeaderFacts {
    pub time_unit: Unit,
    pub capacitive_load_unit: CapacitiveLoadUnit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub leakage_power_unit: Unit,
    pub pulling_resistance_unit: Unit,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub voltage_map: Vec<(String, f64)>,
    pub three_state_pullup_res: f64, // in pulling_resistance_unit
    pub three_state_pulldn_res: f64, // in pulling_resistance_unit
    pub zstate_leak_threshold_pct: f64,
}

// UNIT SUFFIXES

const TIME: &[(&str, f64)] = &[("ns", 1e-9), ("ps", 1e-12)];
const VOLTAGE: &[(&str, f64)] = &[("V", 1.0), ("mV", 1e-3)];
const CURRENT: &[(&str, f64)] = &[("mA", 1e-3), ("uA", 1e-6)];
const POWER: &[(&str, f64)] = &[("nW", 1e-9), ("pW", 1e-12)];
const RESISTANCE: &[(&str, f64)] = &[("kohm", 1e3), ("ohm", 1.0)];
const CAPACITANCE: &[(&str, f64)] = &[("pf", 1e-12), ("ff", 1e-15)];

fn allowed(suffixes: &[(&str, f64)]) -> String {
    suffixes.iter().map(|(suffix, _)| format!("1{}", suffix)).collect::<Vec<_>>().join(", ")
}

/// Liberty allows a multiplier of 1, 10 or 100 ahead of the suffix.
fn parse_unit(name: &str, value: &Value, suffixes: &[(&str, f64)]) -> anyhow::Result<Unit> {
    let text = value.text.as_str();
    let split = text.find(|c: char| !c.is_ascii_digit()).ok_or_else(|| {
        anyhow!(
            "library attribute {} has no unit suffix in '{}' (expected one of {})",
            name,
            text,
            allowed(suffixes)
        )
    })?;
    let (multiplier, suffix) = text.split_at(split);
    let multiplier = match multiplier {
        "1" => 1.0,
        "10" => 10.0,
        "100" => 100.0,
        _ => bail!(
            "library attribute {} has multiplier '{}' in '{}', expected 1, 10 or 100",
            name,
            multiplier,
            text
        ),
    };
    let scale =
        suffixes.iter().find(|(known, _)| *known == suffix).map(|(_, scale)| *scale).ok_or_else(
            || {
                anyhow!(
                    "library attribute {} has unknown unit '{}' (expected one of {})",
                    name,
                    text,
                    allowed(suffixes)
                )
            },
        )?;
    Ok(Unit { text: text.to_string(), scale: multiplier * scale })
}

// ATTRIBUTE ACCESS

fn single_simple<'a>(library: &'a Group, name: &str) -> anyhow::Result<&'a Value> {
    let mut found = library.items.iter().filter_map(|item| match item {
        Item::Simple(simple) if simple.name == name => Some(simple),
        _ => None,
    });
    let first = found.next().ok_or_else(|| anyhow!("library attribute {} is missing", name))?;
    if let Some(second) = found.next() {
        bail!(
            "library attribute {} is given twice (lines {} and {})",
            name,
            first.line,
            second.line
        );
    }
    Ok(&first.value)
}

fn number(library: &Group, name: &str) -> anyhow::Result<f64> {
    let value = single_simple(library, name)?;
    value
        .as_f64()
        .ok_or_else(|| anyhow!("library attribute {} value '{}' is not a number", name, value.text))
}

fn percent(library: &Group, name: &str) -> anyhow::Result<f64> {
    let value = number(library, name)?;
    if !(0.0..=100.0).contains(&value) {
        bail!("library attribute {} is {}, outside 0 to 100 percent", name, value);
    }
    Ok(value)
}

fn positive(library: &Group, name: &str) -> anyhow::Result<f64> {
    let value = number(library, name)?;
    if value <= 0.0 {
        bail!("library attribute {} is {}, must be above zero", name, value);
    }
    Ok(value)
}

fn unit(library: &Group, name: &str, suffixes: &[(&str, f64)]) -> anyhow::Result<Unit> {
    parse_unit(name, single_simple(library, name)?, suffixes)
}

fn capacitive_load_unit(library: &Group) -> anyhow::Result<CapacitiveLoadUnit> {
    let name = "capacitive_load_unit";
    let found: Vec<&Complex> = library.complexes(name).collect();
    let complex = match found.as_slice() {
        [] => bail!("library attribute {} is missing", name),
        [only] => *only,
        [first, second, ..] => {
            bail!(
                "library attribute {} is given twice (lines {} and {})",
                name,
                first.line,
                second.line
            )
        }
    };
    let [value, unit] = complex.values.as_slice() else {
        bail!("library attribute {} at line {} must have a value and a unit", name, complex.line);
    };
    let value_number = value.as_f64().filter(|number| *number > 0.0).ok_or_else(|| {
        anyhow!("library attribute {} value '{}' is not a positive number", name, value.text)
    })?;
    let scale = CAPACITANCE
        .iter()
        .find(|(suffix, _)| *suffix == unit.text)
        .map(|(_, scale)| *scale)
        .ok_or_else(|| {
            anyhow!(
                "library attribute {} has unknown unit '{}' (expected pf or ff)",
                name,
                unit.text
            )
        })?;
    Ok(CapacitiveLoadUnit {
        value: value_number,
        unit: unit.text.clone(),
        farads: value_number * scale,
    })
}

fn voltage_map(library: &Group) -> anyhow::Result<Vec<(String, f64)>> {
    let mut map: Vec<(String, f64)> = Vec::new();
    for complex in library.complexes("voltage_map") {
        let [supply, level] = complex.values.as_slice() else {
            bail!(
                "library attribute voltage_map at line {} must have a name and a voltage",
                complex.line
            );
        };
        let volts = level.as_f64().ok_or_else(|| {
            anyhow!(
                "library attribute voltage_map at line {} has voltage '{}', not a number",
                complex.line,
                level.text
            )
        })?;
        if map.iter().any(|(known, _)| *known == supply.text) {
            bail!(
                "library attribute voltage_map gives {} twice (again at line {})",
                supply.text,
                complex.line
            );
        }
        map.push((supply.text.clone(), volts));
    }
    if map.is_empty() {
        bail!("library attribute voltage_map is missing");
    }
    Ok(map)
}

pub fn header_facts(library: &Group) -> anyhow::Result<HeaderFacts> {
    if library.kind != "library" {
        bail!("header facts need a library group, found {}", library.kind);
    }
    Ok(HeaderFacts {
        time_unit: unit(library, "time_unit", TIME)?,
        capacitive_load_unit: capacitive_load_unit(library)?,
        voltage_unit: unit(library, "voltage_unit", VOLTAGE)?,
        current_unit: unit(library, "current_unit", CURRENT)?,
        leakage_power_unit: unit(library, "leakage_power_unit", POWER)?,
        pulling_resistance_unit: unit(library, "pulling_resistance_unit", RESISTANCE)?,
        input_threshold_pct_rise: percent(library, "input_threshold_pct_rise")?,
        input_threshold_pct_fall: percent(library, "input_threshold_pct_fall")?,
        output_threshold_pct_rise: percent(library, "output_threshold_pct_rise")?,
        output_threshold_pct_fall: percent(library, "output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: percent(library, "slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: percent(library, "slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: percent(library, "slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: percent(library, "slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: positive(library, "slew_derate_from_library")?,
        voltage_map: voltage_map(library)?,
        three_state_pullup_res: positive(library, "three_state_pullup_res")?,
        three_state_pulldn_res: positive(library, "three_state_pulldn_res")?,
        zstate_leak_threshold_pct: percent(library, "zstate_leak_threshold_pct")?,
    })
}
