use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Modes {
    pub cell: String,
    pub supplies: BTreeMap<String, String>,
    #[serde(rename = "static")]
    pub static_pins: BTreeMap<String, String>,
    pub signals: BTreeMap<String, String>,
    pub open: OpenPins,
    pub levels: BTreeMap<String, OutputLevels>,
}

/// Highest low and lowest high level of an output, as shares of its supply.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputLevels {
    pub supply: String,
    pub low: f64,
    pub high: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OpenPins {
    pub pins: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcSet {
    #[serde(default)]
    pub arc: Vec<ArcSpec>,
    #[serde(default)]
    pub capacitance: Vec<CapSpec>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcSpec {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: String,
    /// Levels the deck needs besides the when, such as the driver off for an input arc.
    /// They are not written into the view.
    #[serde(default)]
    pub side: Option<String>,
    /// Named index grid of the sample; the sample's own slews and loads when absent.
    #[serde(default)]
    pub grid: Option<String>,
}

impl ArcSpec {
    /// Every level the deck holds: the when, then the side levels.
    pub fn deck_when(&self) -> String {
        match &self.side {
            Some(side) => format!("{} & {}", self.when, side),
            None => self.when.clone(),
        }
    }

    pub fn label(&self) -> String {
        format!("{}:{}:{}:{}", self.related_pin, self.pin, self.timing_type, self.when)
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapSpec {
    pub pin: String,
    pub when: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    pub name: String,
    pub process: String,
    pub core: f64,
    pub io: f64,
    pub temp: f64,
    pub age: f64,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// Index grids for arcs whose load is not a PAD load, by name.
    #[serde(default)]
    pub grids: BTreeMap<String, Grid>,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

fn check_axes(label: &str, slews: &[f64], loads: &[f64]) -> Result<()> {
    for (name, axis) in [("slews", slews), ("loads", loads)] {
        // One point is a table one row or column deep, such as PAD to IN at one slew.
        if axis.is_empty() {
            bail!("{}{} needs at least one point", label, name);
        }
        if let Some(value) = axis.iter().find(|value| !value.is_finite()) {
            bail!("{}{} holds {}, not a number", label, name, value);
        }
        if axis.windows(2).any(|pair| pair[1] <= pair[0]) || axis[0] <= 0.0 {
            bail!("{}{} must be positive and strictly increasing", label, name);
        }
    }
    Ok(())
}

fn read_toml<T: for<'de> Deserialize<'de>>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

impl Modes {
    pub fn load(path: &Path) -> Result<Modes> {
        let modes: Modes = read_toml(path)?;
        modes.validate().with_context(|| path.display().to_string())?;
        Ok(modes)
    }

    pub fn from_str(text: &str) -> Result<Modes> {
        let modes: Modes = toml::from_str(text).context("parsing mode table")?;
        modes.validate()?;
        Ok(modes)
    }

    fn validate(&self) -> Result<()> {
        for (supply, kind) in &self.supplies {
            if !matches!(kind.as_str(), "core" | "io" | "ground") {
                bail!("supply {} has kind '{}', expected core, io or ground", supply, kind);
            }
        }
        for (pin, level) in self.static_pins.iter().chain(self.signals.iter()) {
            if level != "0" && !self.supplies.contains_key(level) {
                bail!("pin {} is held at '{}', which is neither 0 nor a supply", pin, level);
            }
        }
        for (pin, levels) in &self.levels {
            if !(0.0..1.0).contains(&levels.low) || !(0.0..=1.0).contains(&levels.high) || levels.low >= levels.high {
                bail!("levels of {} must satisfy 0 <= low < high <= 1", pin);
            }
            if !self.supplies.contains_key(&levels.supply) {
                bail!("levels of {} name {}, which is not a supply", pin, levels.supply);
            }
        }
        Ok(())
    }

    /// Supply voltage at a node, by the supply's kind.
    pub fn supply_voltage(&self, supply: &str, core: f64, io: f64) -> Result<f64> {
        match self.supplies.get(supply).map(String::as_str) {
            Some("core") => Ok(core),
            Some("io") => Ok(io),
            Some("ground") => Ok(0.0),
            _ => bail!("{} is not a supply of the mode table", supply),
        }
    }

    pub fn level_voltage(&self, level: &str, core: f64, io: f64) -> Result<f64> {
        if level == "0" {
            Ok(0.0)
        } else {
            self.supply_voltage(level, core, io)
        }
    }
}

impl ArcSet {
    pub fn load(path: &Path) -> Result<ArcSet> {
        read_toml(path)
    }

    pub fn from_str(text: &str) -> Result<ArcSet> {
        toml::from_str(text).context("parsing arc set")
    }
}

impl Sample {
    /// Slews and loads of an arc: its named grid, or the sample's own axes.
    pub fn axes(&self, arc: &ArcSpec) -> Result<(&[f64], &[f64])> {
        match &arc.grid {
            None => Ok((&self.slews, &self.loads)),
            Some(name) => {
                let grid = self
                    .grids
                    .get(name)
                    .with_context(|| format!("{} names grid {}, which the sample does not define", arc.label(), name))?;
                Ok((&grid.slews, &grid.loads))
            }
        }
    }
}

impl Sample {
    pub fn load(path: &Path) -> Result<Sample> {
        let sample: Sample = read_toml(path)?;
        sample.validate().with_context(|| path.display().to_string())?;
        Ok(sample)
    }

    pub fn from_str(text: &str) -> Result<Sample> {
        let sample: Sample = toml::from_str(text).context("parsing sample")?;
        sample.validate()?;
        Ok(sample)
    }

    pub fn validate(&self) -> Result<()> {
        check_point(self.core, self.io, self.temp, self.age)?;
        check_axes("", &self.slews, &self.loads)?;
        for (name, grid) in &self.grids {
            check_axes(&format!("grid {} ", name), &grid.slews, &grid.loads)?;
        }
        if self.process != "tt" && self.process != "ss" && self.process != "ff" {
            bail!("process '{}' is not one of tt, ss, ff", self.process);
        }
        Ok(())
    }
}

/// Absolute zero in Celsius.
pub const ABSOLUTE_ZERO: f64 = -273.15;

/// A point of the pad's operation: supplies above zero, a temperature above absolute zero and
/// an age of zero or more, each a number. Anything else is refused, never extrapolated to.
pub fn check_point(core: f64, io: f64, temp: f64, age: f64) -> Result<()> {
    for (name, value) in [("core supply", core), ("I/O supply", io), ("temperature", temp), ("age", age)] {
        if !value.is_finite() {
            bail!("the {} {} is not a number", name, value);
        }
    }
    for (name, value) in [("core supply", core), ("I/O supply", io)] {
        if value <= 0.0 {
            bail!("the {} of {} V is not above zero", name, value);
        }
    }
    if temp <= ABSOLUTE_ZERO {
        bail!("the temperature of {} C is not above absolute zero", temp);
    }
    if age < 0.0 {
        bail!("the age of {} years is negative", age);
    }
    Ok(())
}

/// Literal levels of a `when` that is a conjunction, such as "!OE_N & DM[2]".
pub fn parse_when(when: &str) -> Result<Vec<(String, bool)>> {
    let mut text = when.trim();
    if text.starts_with('(') && text.ends_with(')') {
        text = text[1..text.len() - 1].trim();
    }
    let mut literals = Vec::new();
    for term in text.split('&') {
        let term = term.trim();
        let (name, level) = match term.strip_prefix('!') {
            Some(rest) => (rest.trim(), false),
            None => (term, true),
        };
        let valid = !name.is_empty()
            && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']');
        if !valid {
            bail!("when '{}' is not a conjunction of pins (term '{}')", when, term);
        }
        if literals.iter().any(|(other, _): &(String, bool)| other == name) {
            bail!("when '{}' names {} twice", when, name);
        }
        literals.push((name.to_string(), level));
    }
    Ok(literals)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn when_literals() {
        let literals = parse_when("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )").unwrap();
        assert_eq!(literals.len(), 5);
        assert_eq!(literals[0], ("OE_N".to_string(), false));
        assert_eq!(literals[1], ("DM[2]".to_string(), true));
    }

    #[test]
    fn when_refuses_disjunction_and_repeats() {
        assert!(parse_when("A | B").is_err());
        assert!(parse_when("A & !A").is_err());
        assert!(parse_when("").is_err());
    }

    #[test]
    fn sample_axes_checked() {
        let base = "name='x'\nprocess='tt'\ncore=1.8\nio=3.3\ntemp=25.0\nage=0.0\n";
        assert!(Sample::from_str(&format!("{}slews=[0.1,1.5]\nloads=[2.0,4.0,8.0]\n", base)).is_ok());
        assert!(Sample::from_str(&format!("{}slews=[0.1]\nloads=[2.0,4.0]\n", base)).is_ok());
        assert!(Sample::from_str(&format!("{}slews=[]\nloads=[2.0,4.0]\n", base)).is_err());
        assert!(Sample::from_str(&format!("{}slews=[-0.1]\nloads=[2.0,4.0]\n", base)).is_err());
        assert!(Sample::from_str(&format!("{}slews=[0.1,0.1]\nloads=[2.0,4.0]\n", base)).is_err());
        let gridded = format!("{}slews=[0.1,1.5]\nloads=[2.0,4.0]\n[grids.input]\nslews=[0.1,1.5]\nloads=[]\n", base);
        assert!(Sample::from_str(&gridded).is_err());
        assert!(Sample::from_str(&gridded.replace("loads=[]", "loads=[0.2,0.02]")).is_err());
        let wrong_process = base.replace("'tt'", "'nokit'");
        assert!(Sample::from_str(&format!("{}slews=[0.1,1.5]\nloads=[2.0,4.0]\n", wrong_process)).is_err());
    }

    #[test]
    fn samples_refuse_what_is_not_a_number() {
        let base = "name='x'\nprocess='tt'\ncore=1.8\nio=3.3\ntemp=25.0\nage=0.0\n";
        for axes in ["slews=[0.1,nan]\nloads=[2.0]\n", "slews=[0.1]\nloads=[2.0,inf]\n", "slews=[nan]\nloads=[2.0]\n", "slews=[0.1]\nloads=[-inf,2.0]\n"] {
            assert!(Sample::from_str(&format!("{}{}", base, axes)).is_err(), "{}", axes);
        }
        let gridded = format!("{}slews=[0.1]\nloads=[2.0]\n[grids.input]\nslews=[0.1]\nloads=[0.02,nan]\n", base);
        assert!(Sample::from_str(&gridded).is_err());
    }

    #[test]
    fn points_just_past_each_limit() {
        assert!(check_point(1.8, 3.3, 25.0, 0.0).is_ok());
        assert!(check_point(1e-9, 1e-9, -273.14, 0.0).is_ok());
        assert!(check_point(0.0, 3.3, 25.0, 0.0).is_err());
        assert!(check_point(1.8, 0.0, 25.0, 0.0).is_err());
        assert!(check_point(1.8, -3.3, 25.0, 0.0).is_err());
        assert!(check_point(1.8, 3.3, ABSOLUTE_ZERO, 0.0).is_err());
        assert!(check_point(1.8, 3.3, 25.0, -1e-9).is_err());
        assert!(check_point(f64::NAN, 3.3, 25.0, 0.0).is_err());
        assert!(check_point(1.8, 3.3, f64::INFINITY, 0.0).is_err());
    }

    #[test]
    fn a_bad_sample_file_is_named() {
        let folder = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/samples");
        for (name, words) in [("nan_load.toml", "not a number"), ("zero_core.toml", "not above zero")] {
            let path = folder.join(name);
            let error = format!("{:#}", Sample::load(&path).unwrap_err());
            assert!(error.contains(name) && error.contains(words), "{}", error);
        }
    }

    #[test]
    fn arcs_find_their_grid() {
        let base = "name='x'\nprocess='tt'\ncore=1.8\nio=3.3\ntemp=25.0\nage=0.0\nslews=[0.1,1.5]\nloads=[2.0,4.0]\n";
        let sample = Sample::from_str(&format!("{}[grids.input]\nslews=[0.1,0.5]\nloads=[0.02,0.2]\n", base)).unwrap();
        let text = "[[arc]]\npin='IN'\nrelated_pin='PAD'\ntiming_type='combinational'\ntiming_sense='positive_unate'\n\
                    when='!IB_MODE_SEL & !VTRIP_SEL'\nside='OE_N'\ngrid='input'\n";
        let arcs = ArcSet::from_str(text).unwrap();
        let (slews, loads) = sample.axes(&arcs.arc[0]).unwrap();
        assert_eq!((slews, loads), (&[0.1, 0.5][..], &[0.02, 0.2][..]));
        assert_eq!(arcs.arc[0].deck_when(), "!IB_MODE_SEL & !VTRIP_SEL & OE_N");
        let missing = ArcSet::from_str(&text.replace("grid='input'", "grid='output'")).unwrap();
        assert!(sample.axes(&missing.arc[0]).is_err());
    }

    #[test]
    fn modes_reject_unknown_level() {
        let text = include_str!("../../../config/gpiov2_modes.toml");
        assert!(Modes::from_str(text).is_ok());
        let broken = text.replace("ENABLE_H = \"VDDIO\"", "ENABLE_H = \"VDDX\"");
        assert!(Modes::from_str(&broken).is_err());
    }
}
