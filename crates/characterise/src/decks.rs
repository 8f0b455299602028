use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::config::{ArcSpec, CapSpec, Modes};
use crate::pad::{net, Direction, Node, Pad};

pub const FRAME: &str = include_str!("../../../templates/deck.sp");
pub const COMBINATIONAL: &str = include_str!("../../../templates/combinational.sp");
pub const CAPACITANCE: &str = include_str!("../../../templates/capacitance.sp");

pub const COMBINATIONAL_MEASURES: [&str; 6] =
    ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin_high", "pin_low"];
pub const COMBINATIONAL_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Share of the swing by which an output may miss its rail before the next edge.
pub const SETTLE_SHARE: f64 = 0.005;
pub const CAPACITANCE_MEASURES: [&str; 2] = ["charge_rise", "charge_fall"];

const T_EDGE: f64 = 1e-9;
/// Print step and largest internal step as shares of the window. With ngspice's default the
/// largest step equals the print step, which doubled the run time for no change above 0.1 percent.
const STEPS_PER_WINDOW: f64 = 200.0;
const CAP_RAMP: f64 = 5e-10;
const OFF_RESISTANCE: f64 = 1e12;
const ON_RESISTANCE: f64 = 1e-3;

#[derive(Clone, Debug)]
pub enum PointKind {
    /// Slew in the library's time unit, load as total_output_net_capacitance in its capacitance unit.
    Combinational { arc: ArcSpec, slew: f64, load: f64 },
    Capacitance { cap: CapSpec },
}

#[derive(Clone, Debug)]
pub struct Point {
    pub node: Node,
    pub kind: PointKind,
    /// Window multiplier: 1, then 2 and 4 on the retries.
    pub window: f64,
}

/// Solver tolerances and the largest internal step, as a multiple of the print step.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Numerics {
    pub reltol: f64,
    pub trtol: f64,
    pub max_step_factor: f64,
}

impl Numerics {
    /// The tolerances that signoff's own decks were seen to use.
    pub const SIGNOFF: Numerics = Numerics { reltol: 1e-3, trtol: 0.15, max_step_factor: 10.0 };
    /// For comparing two netlists of the same circuit, where 0.1 percent must be resolved.
    /// At reltol 1e-5 the operating point of the full extraction does not converge.
    pub const TIGHT: Numerics = Numerics { reltol: 1e-4, trtol: 1.0, max_step_factor: 10.0 };

    pub fn halved_step(self) -> Numerics {
        Numerics { max_step_factor: self.max_step_factor / 2.0, ..self }
    }
}

/// What a deck needs besides its points.
pub struct DeckContext<'a> {
    pub numerics: Numerics,
    pub pad: &'a Pad,
    pub modes: &'a Modes,
    pub models: String,
    pub netlist: String,
    /// PAD capacitance by node name, in farads; loads of PAD arcs subtract it.
    pub pin_caps: &'a BTreeMap<String, BTreeMap<String, f64>>,
}

fn fields(pairs: &[(&str, String)]) -> BTreeMap<String, String> {
    pairs.iter().map(|(name, value)| (name.to_string(), value.clone())).collect()
}

fn pulse(low: f64, high: f64, delay: f64, rise: f64, fall: f64, width: f64, period: f64) -> String {
    format!("[ {:e} {:e} {:e} {:e} {:e} {:e} {:e} ]", low, high, delay, rise, fall, width, period)
}

impl<'a> DeckContext<'a> {
    fn volts(&self, supply: &str, node: &Node) -> Result<f64> {
        self.modes.supply_voltage(supply, node.core, node.io)
    }

    pub fn pin_volts(&self, pin: &str, node: &Node) -> Result<f64> {
        let supply = self.pad.power_of(pin)?;
        self.volts(supply, node)
    }

    fn is_open(&self, pin: &str) -> bool {
        self.modes.open.pins.iter().any(|open| open == pin)
    }

    /// Sources and fixtures of the frame: supplies, every input, a load on every
    /// output and a switched driver on every inout.
    pub fn sources(&self, node: &Node) -> Result<String> {
        let mut lines = Vec::new();
        for supply in self.modes.supplies.keys() {
            lines.push(format!("V_{} {} 0 DC {}", net(supply), net(supply), self.volts(supply, node)?));
        }
        for (pin, info) in &self.pad.pins {
            if self.is_open(pin) {
                continue;
            }
            let name = net(pin);
            match info.direction {
                Direction::Input => lines.push(format!("V_{} {} 0 PULSE(0 0 1n 1n 1n 10n 1)", name, name)),
                Direction::Output => lines.push(format!("C_{} {} 0 1f", name, name)),
                Direction::Inout => {
                    lines.push(format!("C_{} {} 0 1f", name, name));
                    lines.push(format!("V_{}_DRIVE {}_DRIVE 0 PULSE(0 0 1n 1n 1n 10n 1)", name, name));
                    lines.push(format!("R_{}_DRIVE {}_DRIVE {} {:e}", name, name, name, OFF_RESISTANCE));
                }
            }
        }
        Ok(lines.join("\n"))
    }

    /// State of every source at the start of a point, so that no point inherits from the one before.
    fn state_alters(&self, node: &Node, when: &str) -> Result<Vec<String>> {
        let mut lines = vec![format!("option temp={}", node.temp)];
        for supply in self.modes.supplies.keys() {
            lines.push(format!("alter v_{} dc = {}", net(supply).to_lowercase(), self.volts(supply, node)?));
        }
        let levels = self.pad.input_levels(self.modes, when)?;
        for (pin, info) in &self.pad.pins {
            if self.is_open(pin) {
                continue;
            }
            let name = net(pin).to_lowercase();
            match info.direction {
                Direction::Input => {
                    let level = self.modes.level_voltage(&levels[pin], node.core, node.io)?;
                    lines.push(format!(
                        "alter @v_{}[pulse] = {}",
                        name,
                        pulse(level, level, 1e-9, 1e-9, 1e-9, 1e-8, 1.0)
                    ));
                }
                Direction::Output => lines.push(format!("alter c_{} = 0", name)),
                Direction::Inout => {
                    lines.push(format!("alter c_{} = 0", name));
                    lines.push(format!("alter r_{}_drive = {:e}", name, OFF_RESISTANCE));
                    lines.push(format!("alter @v_{}_drive[pulse] = {}", name, pulse(0.0, 0.0, 1e-9, 1e-9, 1e-9, 1e-8, 1.0)));
                }
            }
        }
        Ok(lines)
    }

    /// Input ramp whose time between the slew thresholds is the index times slew_derate_from_library.
    fn ramps(&self, slew: f64) -> (f64, f64) {
        let header = &self.pad.header;
        let threshold_time = slew * header.time_unit.scale * header.slew_derate_from_library;
        let rise_share = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
        let fall_share = (header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100.0;
        (threshold_time / rise_share, threshold_time / fall_share)
    }

    pub fn combinational_point(&self, index: usize, point: &Point) -> Result<String> {
        let PointKind::Combinational { arc, slew, load } = &point.kind else {
            bail!("point {} is not a combinational point", index);
        };
        let header = &self.pad.header;
        let node = &point.node;
        if arc.timing_sense != "positive_unate" {
            bail!("{} to {}: only positive_unate combinational arcs are built", arc.related_pin, arc.pin);
        }
        let related_high = self.pin_volts(&arc.related_pin, node)?;
        let pin_high = self.pin_volts(&arc.pin, node)?;
        let (ramp_rise, ramp_fall) = self.ramps(*slew);
        // OpenSTA adds a pad pin's own capacitance to the net, so the deck's capacitor is the rest.
        let own_cap = match self.pad.pins.get(&arc.pin).map(|info| &info.direction) {
            Some(Direction::Inout) => self
                .pin_caps
                .get(&node.name())
                .and_then(|caps| caps.get(&arc.pin))
                .copied()
                .with_context(|| format!("{} has no measured capacitance at {}", arc.pin, node.name()))?,
            Some(_) => 0.0,
            None => bail!("no pin {}", arc.pin),
        };
        let external = load * header.capacitive_load_unit.farads - own_cap;
        if external <= 0.0 {
            bail!(
                "load {} of {} at {} is below the pin's own capacitance ({:e} F); no deck gets a negative capacitor",
                load,
                arc.pin,
                node.name(),
                own_cap
            );
        }
        let half = (6e-9 + 2.0 * ramp_rise.max(ramp_fall) + 600.0 * load * header.capacitive_load_unit.farads) * point.window;
        let tstop = T_EDGE + 2.0 * half;
        let tstep = tstop / STEPS_PER_WINDOW;
        let mut alters = self.state_alters(node, &arc.when)?;
        let pin_name = net(&arc.pin).to_lowercase();
        alters.push(format!("alter c_{} = {:e}", pin_name, external));
        let related = net(&arc.related_pin).to_lowercase();
        let stimulus = format!("@v_{}[pulse]", related);
        alters.push(format!(
            "alter {} = {}",
            stimulus,
            pulse(0.0, related_high, T_EDGE, ramp_rise, ramp_fall, half - ramp_rise, 4.0 * half)
        ));
        let pct = |value: f64, high: f64| format!("{:e}", value / 100.0 * high);
        let values = fields(&[
            ("index", index.to_string()),
            ("alters", alters.join("\n")),
            ("tstep", format!("{:e}", tstep)),
            ("tmax", format!("{:e}", tstep * self.numerics.max_step_factor)),
            ("tstop", format!("{:e}", tstop)),
            ("high_at", format!("{:e}", T_EDGE + half)),
            // A find at exactly tstop can fall outside the last time point.
            ("low_at", format!("{:e}", tstop - tstep)),
            ("related_node", net(&arc.related_pin)),
            ("pin_node", net(&arc.pin)),
            ("related_rise", pct(header.input_threshold_pct_rise, related_high)),
            ("related_fall", pct(header.input_threshold_pct_fall, related_high)),
            ("pin_rise", pct(header.output_threshold_pct_rise, pin_high)),
            ("pin_fall", pct(header.output_threshold_pct_fall, pin_high)),
            ("slew_lower_rise", pct(header.slew_lower_threshold_pct_rise, pin_high)),
            ("slew_upper_rise", pct(header.slew_upper_threshold_pct_rise, pin_high)),
            ("slew_lower_fall", pct(header.slew_lower_threshold_pct_fall, pin_high)),
            ("slew_upper_fall", pct(header.slew_upper_threshold_pct_fall, pin_high)),
        ]);
        spice::deck::fill(COMBINATIONAL, &values)
    }

    pub fn capacitance_point(&self, index: usize, point: &Point) -> Result<String> {
        let PointKind::Capacitance { cap } = &point.kind else {
            bail!("point {} is not a capacitance point", index);
        };
        let node = &point.node;
        let high = self.pin_volts(&cap.pin, node)?;
        let info = self.pad.pins.get(&cap.pin).with_context(|| format!("no pin {}", cap.pin))?;
        let half = 1e-8 * point.window;
        let tstop = T_EDGE + 2.0 * half;
        let mut alters = self.state_alters(node, &cap.when)?;
        let name = net(&cap.pin).to_lowercase();
        let source = match info.direction {
            Direction::Input => format!("v_{}", name),
            Direction::Inout => {
                alters.push(format!("alter r_{}_drive = {:e}", name, ON_RESISTANCE));
                format!("v_{}_drive", name)
            }
            Direction::Output => bail!("{} is an output; its capacitance is not measured", cap.pin),
        };
        alters.push(format!(
            "alter @{}[pulse] = {}",
            source,
            pulse(0.0, high, T_EDGE, CAP_RAMP, CAP_RAMP, half - CAP_RAMP, 4.0 * half)
        ));
        let values = fields(&[
            ("index", index.to_string()),
            ("alters", alters.join("\n")),
            ("source", source.clone()),
            ("tstep", format!("{:e}", tstop / STEPS_PER_WINDOW)),
            ("tmax", format!("{:e}", tstop / STEPS_PER_WINDOW * self.numerics.max_step_factor)),
            ("tstop", format!("{:e}", tstop)),
            ("rise_from", format!("{:e}", T_EDGE)),
            ("rise_to", format!("{:e}", T_EDGE + half)),
            ("fall_from", format!("{:e}", T_EDGE + half)),
            ("fall_to", format!("{:e}", T_EDGE + 2.0 * half)),
        ]);
        spice::deck::fill(CAPACITANCE, &values)
    }

    /// A whole deck for points of one kind at one netlist and corner.
    pub fn deck(&self, batch: &str, points: &[Point]) -> Result<String> {
        let first = points.first().context("a deck needs at least one point")?;
        let mut blocks = Vec::new();
        for (index, point) in points.iter().enumerate() {
            if point.node.process != first.node.process {
                bail!("one deck holds one process corner");
            }
            let block = match point.kind {
                PointKind::Combinational { .. } => self.combinational_point(index, point)?,
                PointKind::Capacitance { .. } => self.capacitance_point(index, point)?,
            };
            blocks.push(block);
        }
        let ports: Vec<String> = self.pad.ports.iter().map(|port| net(port)).collect();
        let values = fields(&[
            ("batch", batch.to_string()),
            ("models", self.models.clone()),
            ("corner", first.node.process.clone()),
            ("netlist", self.netlist.clone()),
            ("temp", first.node.temp.to_string()),
            ("reltol", format!("{:e}", self.numerics.reltol)),
            ("trtol", format!("{}", self.numerics.trtol)),
            ("sources", self.sources(&first.node)?),
            ("ports", ports.join(" ")),
            ("points", blocks.join("\n")),
        ]);
        spice::deck::fill(FRAME, &values)
    }
}

/// Pin capacitance in farads from the charges of one capacitance point: (rise, fall).
pub fn capacitance_from_charges(charge_rise: f64, charge_fall: f64, swing: f64) -> Result<(f64, f64)> {
    if swing <= 0.0 {
        bail!("capacitance swing must be positive");
    }
    let rise = -charge_rise / swing;
    let fall = charge_fall / swing;
    if !(rise > 0.0 && fall > 0.0 && rise.is_finite() && fall.is_finite()) {
        bail!("charges {:e} and {:e} C give no positive capacitance", charge_rise, charge_fall);
    }
    Ok((rise, fall))
}

/// A point whose output had not reached its rail before the next edge gives a short delay
/// with no failed measure, so it counts as failed and is run again with a longer window.
pub fn settle_failures(values: &BTreeMap<String, f64>, rail: f64) -> Vec<(String, String)> {
    let mut failed = Vec::new();
    let limit = SETTLE_SHARE * rail;
    if let Some(high) = values.get("pin_high") {
        if (high - rail).abs() > limit {
            failed.push(("pin_high".to_string(), format!("output at {:.4} V before the falling edge, rail {:.4} V", high, rail)));
        }
    }
    if let Some(low) = values.get("pin_low") {
        if low.abs() > limit {
            failed.push(("pin_low".to_string(), format!("output at {:.4} V at the end of the window, rail 0 V", low)));
        }
    }
    failed
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(high: f64, low: f64) -> BTreeMap<String, f64> {
        [("pin_high".to_string(), high), ("pin_low".to_string(), low)].into_iter().collect()
    }

    #[test]
    fn settle_limits() {
        assert!(settle_failures(&values(3.3, 0.0), 3.3).is_empty());
        assert!(settle_failures(&values(3.3 * 0.996, 0.0), 3.3).is_empty());
        assert_eq!(settle_failures(&values(3.3 * 0.994, 0.0), 3.3).len(), 1);
        assert_eq!(settle_failures(&values(3.3, 0.017), 3.3).len(), 1);
        assert!(settle_failures(&values(3.3, 0.016), 3.3).is_empty());
        assert_eq!(settle_failures(&values(3.0, 0.3), 3.3).len(), 2);
    }

    #[test]
    fn capacitance_needs_positive_charges() {
        let (rise, fall) = capacitance_from_charges(-1.8e-12, 1.8e-12, 1.8).unwrap();
        assert!((rise - 1e-12).abs() < 1e-24 && (fall - 1e-12).abs() < 1e-24);
        assert!(capacitance_from_charges(1.8e-12, 1.8e-12, 1.8).is_err());
        assert!(capacitance_from_charges(-1.8e-12, -1.8e-12, 1.8).is_err());
        assert!(capacitance_from_charges(-1.8e-12, 1.8e-12, 0.0).is_err());
    }
}
