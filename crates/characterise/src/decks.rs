use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};

use spice::drivers::{current_sum, DriverDevice};

use crate::config::{ArcSpec, CapSpec, Modes};
use crate::pad::{net, Direction, Node, Pad};
use crate::run::Try;

pub const FRAME: &str = include_str!("../../../templates/deck.sp");
pub const COMBINATIONAL: &str = include_str!("../../../templates/combinational.sp");
pub const ENABLE: &str = include_str!("../../../templates/three_state_enable.sp");
pub const DISABLE: &str = include_str!("../../../templates/three_state_disable.sp");
pub const CAPACITANCE: &str = include_str!("../../../templates/capacitance.sp");

pub const COMBINATIONAL_MEASURES: [&str; 6] =
    ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin_high", "pin_low"];
pub const COMBINATIONAL_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
pub const ENABLE_MEASURES: [&str; 7] =
    ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "pin_start", "pin_high", "pin_low"];
pub const DISABLE_MEASURES: [&str; 6] =
    ["cell_rise", "cell_fall", "settled_rise", "settled_fall", "share_end_rise", "share_end_fall"];
pub const DISABLE_TABLES: [&str; 2] = ["cell_rise", "cell_fall"];

/// Instance name of the cell in every deck.
pub const INSTANCE: &str = "XDUT";

/// Share of the swing by which an output may miss its rail before the next edge.
pub const SETTLE_SHARE: f64 = 0.005;
pub const CAPACITANCE_MEASURES: [&str; 2] = ["charge_rise", "charge_fall"];

const T_EDGE: f64 = 1e-9;
/// Print step and largest internal step as shares of the window. With ngspice's default the
/// largest step equals the print step, which doubled the run time for no change above 0.1 percent.
const STEPS_PER_WINDOW: f64 = 200.0;
const CAP_RAMP: f64 = 5e-10;
/// Wait after OE_N disables the driver, and after OUT moves while it is off.
const DISABLE_WAIT: f64 = 1e-8;
const OUT_WAIT: f64 = 5e-9;
const OUT_RAMP: f64 = 1e-10;
/// Window after a disable edge in which the driver current must have fallen.
const DISABLE_SPAN: f64 = 1.2e-8;
const DISABLE_STEPS_PER_WINDOW: f64 = 400.0;
/// A settled driver current below this share of supply over pull resistance means
/// that the deck found no conducting driver.
pub const SETTLED_FLOOR: f64 = 0.01;
const OFF_RESISTANCE: f64 = 1e12;
const ON_RESISTANCE: f64 = 1e-3;

#[derive(Clone, Debug)]
pub enum PointKind {
    /// Slew in the library's time unit, load as total_output_net_capacitance in its capacitance unit.
    Timing { arc: ArcSpec, slew: f64, load: f64 },
    Capacitance { cap: CapSpec },
}

#[derive(Clone, Debug)]
pub struct Point {
    pub node: Node,
    pub kind: PointKind,
    /// Window and largest-step multipliers: both 1 at first; the window doubles on a retry
    /// after a missed measure, the step halves on one after a stopped transient.
    pub tried: Try,
}

/// Solver tolerances, the largest internal step as a multiple of the print step, and the
/// linear solver.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Numerics {
    pub reltol: f64,
    pub trtol: f64,
    pub max_step_factor: f64,
    /// KLU, or else Sparse 1.3. KLU found no usable operating point of the pad once its
    /// transistors had series gate sources, even at 0 V, where Sparse did (doc/results.md,
    /// aged-op-1), so decks on an aged netlist take Sparse.
    pub klu: bool,
}

impl Numerics {
    /// The tolerances that signoff's own decks were seen to use.
    pub const SIGNOFF: Numerics = Numerics { reltol: 1e-3, trtol: 0.15, max_step_factor: 10.0, klu: true };
    /// For comparing two netlists of the same circuit, where 0.1 percent must be resolved.
    /// At reltol 1e-5 the operating point of the full extraction does not converge.
    pub const TIGHT: Numerics = Numerics { reltol: 1e-4, trtol: 1.0, max_step_factor: 10.0, klu: true };

    pub fn solver(self) -> &'static str {
        if self.klu { "klu" } else { "sparse" }
    }

    pub fn halved_step(self) -> Numerics {
        Numerics { max_step_factor: self.max_step_factor / 2.0, ..self }
    }
}

/// I/O supply and temperature of the node at which the windows of the decks were sized
/// (the kit point of the CI sample).
const WINDOW_IO: f64 = 3.3;
const WINDOW_TEMP: f64 = 25.0;
/// Threshold voltage of the output driver's 5 V devices, and the exponents of the drive's
/// fall with the supply's overdrive and with temperature (mobility), for the window share.
const DRIVER_VT: f64 = 0.7;
const OVERDRIVE_EXPONENT: f64 = 1.3;
const MOBILITY_EXPONENT: f64 = 1.5;

/// How much longer the first window of a timing point is at a node than at the node where
/// the windows were sized. An output settles in a time that follows C V / I, with the drive
/// I growing as (V - VT)^1.3 with the I/O supply V and falling with temperature as T^-1.5,
/// so a node at a lower I/O supply or a higher temperature gets a longer first window and
/// retries less. It is never below 1, and exactly 1 at 3.30 V and 25 C, whose decks it
/// leaves as they were. A window that still proves short is doubled on a retry. An I/O
/// supply at or below the driver's threshold, or a temperature at or below absolute zero,
/// has no drive to size from and fails.
pub fn window_share(node: &Node) -> Result<f64> {
    let kelvin = |celsius: f64| celsius + 273.15;
    if !(node.io.is_finite() && node.io > DRIVER_VT) {
        bail!("node {}: I/O supply {} V is not above the driver threshold {} V", node.name(), node.io, DRIVER_VT);
    }
    if !(node.temp.is_finite() && kelvin(node.temp) > 0.0) {
        bail!("node {}: temperature {} C has no window", node.name(), node.temp);
    }
    let supply = (node.io / WINDOW_IO) * ((WINDOW_IO - DRIVER_VT) / (node.io - DRIVER_VT)).powf(OVERDRIVE_EXPONENT);
    let heat = (kelvin(node.temp) / kelvin(WINDOW_TEMP)).powf(MOBILITY_EXPONENT);
    Ok((supply * heat).max(1.0))
}

/// What a deck needs besides its points.
pub struct DeckContext<'a> {
    pub numerics: Numerics,
    /// trtol of the timing points of some timing types, where it differs from `numerics`.
    pub trtol_by_type: BTreeMap<String, f64>,
    pub pad: &'a Pad,
    pub modes: &'a Modes,
    /// Model library; each deck holds the lines of its process section (`spice::library::section`).
    pub models: String,
    pub netlist: String,
    /// PAD capacitance by node name, in farads; loads of PAD arcs subtract it.
    pub pin_caps: &'a BTreeMap<String, BTreeMap<String, f64>>,
    /// Transistors whose drains reach each three-state pin, for disable decks.
    pub drivers: &'a BTreeMap<String, Vec<DriverDevice>>,
}

fn fields<S: AsRef<str>>(pairs: &[(S, String)]) -> BTreeMap<String, String> {
    pairs.iter().map(|(name, value)| (name.as_ref().to_string(), value.clone())).collect()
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
                    lines.push(format!("R_{}_DRIVE {}_DRIVE {}_HOLD {:e}", name, name, name, OFF_RESISTANCE));
                    lines.push(format!("S_{}_HOLD {}_HOLD {} {}_HOLD_CONTROL 0 ARK_HOLD", name, name, name, name));
                    lines.push(format!("V_{}_HOLD_CONTROL {}_HOLD_CONTROL 0 PULSE(1 1 1n 1n 1n 10n 1)", name, name));
                }
            }
        }
        // The hold switch lets an enable deck float the pin while the driver takes over.
        lines.push(".model ARK_HOLD sw vt=0.5 vh=0.1 ron=1 roff=1e12".to_string());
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
                    lines.push(format!("alter @v_{}_hold_control[pulse] = {}", name, pulse(1.0, 1.0, 1e-9, 1e-9, 1e-9, 1e-8, 1.0)));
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

    /// The deck's capacitor on a pin for a load index: a pad pin's own capacitance is part of
    /// the index, because OpenSTA adds it to the net.
    fn external_load(&self, pin: &str, node: &Node, load: f64) -> Result<f64> {
        let own_cap = match self.pad.pins.get(pin).map(|info| &info.direction) {
            Some(Direction::Inout) => self
                .pin_caps
                .get(&node.name())
                .and_then(|caps| caps.get(pin))
                .copied()
                .with_context(|| format!("{} has no measured capacitance at {}", pin, node.name()))?,
            Some(_) => 0.0,
            None => bail!("no pin {}", pin),
        };
        let external = load * self.pad.header.capacitive_load_unit.farads - own_cap;
        if external <= 0.0 {
            bail!(
                "load {} of {} at {} is below the pin's own capacitance ({:e} F); no deck gets a negative capacitor",
                load,
                pin,
                node.name(),
                own_cap
            );
        }
        Ok(external)
    }

    /// Source that drives a pin in a deck, with the alters that connect it.
    fn stimulus(&self, pin: &str) -> Result<(String, Vec<String>)> {
        let name = net(pin).to_lowercase();
        match self.pad.pins.get(pin).map(|info| &info.direction) {
            Some(Direction::Input) => Ok((format!("@v_{}[pulse]", name), Vec::new())),
            Some(Direction::Inout) => Ok((
                format!("@v_{}_drive[pulse]", name),
                vec![format!("alter r_{}_drive = {:e}", name, ON_RESISTANCE)],
            )),
            Some(Direction::Output) => bail!("{} is an output and cannot be driven", pin),
            None => bail!("no pin {}", pin),
        }
    }

    /// Threshold fields of an arc that `template` uses.
    fn thresholds(&self, arc: &ArcSpec, node: &Node, template: &str) -> Result<Vec<(&'static str, String)>> {
        let header = &self.pad.header;
        let related_high = self.pin_volts(&arc.related_pin, node)?;
        let pin_high = self.pin_volts(&arc.pin, node)?;
        let pct = |value: f64, high: f64| format!("{:e}", value / 100.0 * high);
        let mut fields = vec![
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
        ];
        fields.retain(|(name, _)| template.contains(&format!("{{{}}}", name)));
        Ok(fields)
    }

    /// Window in which an output settles after an edge, at the node's first-window share.
    fn settle_window(&self, ramp: f64, load: f64, node: &Node, window: f64) -> Result<f64> {
        Ok((6e-9 + 2.0 * ramp + 600.0 * load * self.pad.header.capacitive_load_unit.farads) * window_share(node)? * window)
    }

    pub fn combinational_point(&self, index: usize, point: &Point) -> Result<String> {
        let PointKind::Timing { arc, slew, load } = &point.kind else {
            bail!("point {} is not a timing point", index);
        };
        let node = &point.node;
        if arc.timing_sense != "positive_unate" {
            bail!("{} to {}: only positive_unate combinational arcs are built", arc.related_pin, arc.pin);
        }
        let related_high = self.pin_volts(&arc.related_pin, node)?;
        let (ramp_rise, ramp_fall) = self.ramps(*slew);
        let external = self.external_load(&arc.pin, node, *load)?;
        let half = self.settle_window(ramp_rise.max(ramp_fall), *load, node, point.tried.window)?;
        let tstop = T_EDGE + 2.0 * half;
        let tstep = tstop / STEPS_PER_WINDOW;
        let mut alters = self.state_alters(node, &arc.deck_when())?;
        alters.push(format!("alter c_{} = {:e}", net(&arc.pin).to_lowercase(), external));
        let (stimulus, connect) = self.stimulus(&arc.related_pin)?;
        alters.extend(connect);
        alters.push(format!(
            "alter {} = {}",
            stimulus,
            pulse(0.0, related_high, T_EDGE, ramp_rise, ramp_fall, half - ramp_rise, 4.0 * half)
        ));
        let mut values = vec![
            ("index", index.to_string()),
            ("alters", alters.join("\n")),
            ("tstep", format!("{:e}", tstep)),
            ("tmax", format!("{:e}", tstep * self.numerics.max_step_factor * point.tried.step)),
            ("tstop", format!("{:e}", tstop)),
            ("high_at", format!("{:e}", T_EDGE + half)),
            // A find at exactly tstop can fall outside the last time point.
            ("low_at", format!("{:e}", tstop - tstep)),
        ];
        values.extend(self.thresholds(arc, node, COMBINATIONAL)?);
        spice::deck::fill(COMBINATIONAL, &fields(&values))
    }

    /// Enable from a disabled pad that still holds the other rail: OE_N rises, OUT moves while
    /// the driver is off, OE_N falls (the rise is measured), and the same again for the fall.
    pub fn enable_point(&self, index: usize, point: &Point) -> Result<String> {
        let PointKind::Timing { arc, slew, load } = &point.kind else {
            bail!("point {} is not a timing point", index);
        };
        let node = &point.node;
        if arc.timing_sense != "negative_unate" {
            bail!("{} to {}: a three_state_enable from an active-low enable is negative_unate", arc.related_pin, arc.pin);
        }
        let related_high = self.pin_volts(&arc.related_pin, node)?;
        let data_high = self.pin_volts("OUT", node)?;
        let (ramp_rise, ramp_fall) = self.ramps(*slew);
        let external = self.external_load(&arc.pin, node, *load)?;
        let settle = self.settle_window(ramp_rise.max(ramp_fall), *load, node, point.tried.window)?;
        let disabled = DISABLE_WAIT * point.tried.window;
        let width = disabled + OUT_WAIT;
        let period = ramp_rise + width + ramp_fall + settle;
        let first_enable = T_EDGE + ramp_rise + width;
        let second_enable = first_enable + period;
        let tstop = second_enable + ramp_fall + settle;
        // The step follows one edge's window, as in a combinational deck of the same point.
        let tstep = (T_EDGE + 2.0 * settle) / STEPS_PER_WINDOW;
        let mut alters = self.state_alters(node, &arc.deck_when())?;
        alters.push(format!("alter c_{} = {:e}", net(&arc.pin).to_lowercase(), external));
        let (stimulus, connect) = self.stimulus(&arc.related_pin)?;
        alters.extend(connect);
        alters.push(format!(
            "alter {} = {}",
            stimulus,
            pulse(0.0, related_high, T_EDGE, ramp_rise, ramp_fall, width, period)
        ));
        let (data, _) = self.stimulus("OUT")?;
        alters.push(format!(
            "alter {} = {}",
            data,
            pulse(0.0, data_high, T_EDGE + ramp_rise + disabled, OUT_RAMP, OUT_RAMP, period - OUT_RAMP, 4.0 * period)
        ));

        // A floating pad is kicked off its rail by the edges around it, and one run stopped
        // with "timestep too small" as a floating high pad was disabled. The hold therefore keeps
        // the pad at the rail the driver left from a quarter window before each disable until
        // the next enable edge starts, and is open from before OE_N moves, because a hold still
        // closed at a fast edge delays the driver. Its source follows the rail while it is open.
        let pin = net(&arc.pin).to_lowercase();
        let pin_high = self.pin_volts(&arc.pin, node)?;
        let reclose = first_enable + ramp_fall + 0.75 * settle;
        alters.push(format!("alter r_{}_drive = {:e}", pin, ON_RESISTANCE));
        alters.push(format!(
            "alter @v_{}_drive[pulse] = {}",
            pin,
            pulse(0.0, pin_high, first_enable + ramp_fall + settle / 4.0, settle / 8.0, settle / 8.0, period - settle / 8.0, 4.0 * period)
        ));
        alters.push(format!(
            "alter @v_{}_hold_control[pulse] = {}",
            pin,
            pulse(1.0, 0.0, first_enable - OUT_RAMP, OUT_RAMP, OUT_RAMP, reclose - first_enable - OUT_RAMP, period)
        ));
        let mut values = vec![
            ("index", index.to_string()),
            ("alters", alters.join("\n")),
            ("tstep", format!("{:e}", tstep)),
            ("tmax", format!("{:e}", tstep * self.numerics.max_step_factor * point.tried.step)),
            ("tstop", format!("{:e}", tstop)),
            ("start_at", format!("{:e}", first_enable - OUT_RAMP)),
            // Just before the hold closes again, so each edge must have settled by itself.
            ("high_at", format!("{:e}", reclose - tstep)),
            ("low_at", format!("{:e}", reclose + period - tstep)),
        ];
        values.extend(self.thresholds(arc, node, ENABLE)?);
        spice::deck::fill(ENABLE, &fields(&values))
    }

    /// Disable against the header's pull resistor: one run from low (cell_rise, pulled up) and
    /// one from high (cell_fall, pulled down), each timed by the driver's own channel current.
    pub fn disable_point(&self, index: usize, point: &Point) -> Result<String> {
        let PointKind::Timing { arc, slew, load } = &point.kind else {
            bail!("point {} is not a timing point", index);
        };
        let node = &point.node;
        let header = &self.pad.header;
        if arc.timing_sense != "positive_unate" {
            bail!("{} to {}: a three_state_disable from an active-low enable is positive_unate", arc.related_pin, arc.pin);
        }
        let drivers = self
            .drivers
            .get(&arc.pin)
            .with_context(|| format!("no driver transistors were found for {}", arc.pin))?;
        let related_high = self.pin_volts(&arc.related_pin, node)?;
        let pin_high = self.pin_volts(&arc.pin, node)?;
        let data_high = self.pin_volts("OUT", node)?;
        let (ramp_rise, _) = self.ramps(*slew);
        let external = self.external_load(&arc.pin, node, *load)?;
        let span = (ramp_rise + DISABLE_SPAN * window_share(node)?) * point.tried.window;
        let tstop = T_EDGE + span;
        let tstep = span / DISABLE_STEPS_PER_WINDOW;
        let ohms = |value: f64| value * header.pulling_resistance_unit.scale;
        let pin = net(&arc.pin).to_lowercase();
        let (stimulus, _) = self.stimulus(&arc.related_pin)?;
        let (data, _) = self.stimulus("OUT")?;
        let flat = |level: f64| pulse(level, level, 1e-9, 1e-9, 1e-9, 1e-8, 1.0);
        let mut edges = Vec::new();
        for (data_level, pull_level, pull) in [
            (0.0, pin_high, ohms(header.three_state_pullup_res)),
            (data_high, 0.0, ohms(header.three_state_pulldn_res)),
        ] {
            if !(pull > 0.0 && pull.is_finite()) {
                bail!("the header's pull resistance must be positive, found {} ohm", pull);
            }
            let mut alters = self.state_alters(node, &arc.deck_when())?;
            alters.push(format!("alter c_{} = {:e}", pin, external));
            alters.push(format!("alter r_{}_drive = {:e}", pin, pull));
            alters.push(format!("alter @v_{}_drive[pulse] = {}", pin, flat(pull_level)));
            alters.push(format!("alter {} = {}", data, flat(data_level)));
            alters.push(format!(
                "alter {} = {}",
                stimulus,
                pulse(0.0, related_high, T_EDGE, ramp_rise, ramp_rise, 2.0 * span, 4.0 * span)
            ));
            edges.push(alters.join("\n"));
        }
        let mut values = vec![
            ("index", index.to_string()),
            ("alters_rise", edges[0].clone()),
            ("alters_fall", edges[1].clone()),
            ("driver_sum", current_sum(drivers, "driver_current")?),
            ("tstep", format!("{:e}", tstep)),
            // The current share collapses within a few steps as the driver turns off.
            ("tmax", format!("{:e}", tstep * self.numerics.max_step_factor / 10.0 * point.tried.step)),
            ("tstop", format!("{:e}", tstop)),
            ("settled_at", format!("{:e}", T_EDGE / 2.0)),
            ("end_at", format!("{:e}", tstop - tstep)),
            ("leak_share", format!("{:e}", header.zstate_leak_threshold_pct / 100.0)),
        ];
        values.extend(self.thresholds(arc, node, DISABLE)?);
        spice::deck::fill(DISABLE, &fields(&values))
    }

    pub fn capacitance_point(&self, index: usize, point: &Point) -> Result<String> {
        let PointKind::Capacitance { cap } = &point.kind else {
            bail!("point {} is not a capacitance point", index);
        };
        let node = &point.node;
        let high = self.pin_volts(&cap.pin, node)?;
        let info = self.pad.pins.get(&cap.pin).with_context(|| format!("no pin {}", cap.pin))?;
        let half = 1e-8 * point.tried.window;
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
            ("tmax", format!("{:e}", tstop / STEPS_PER_WINDOW * self.numerics.max_step_factor * point.tried.step)),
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
            let block = match &point.kind {
                PointKind::Timing { arc, .. } => match arc.timing_type.as_str() {
                    "combinational" => self.combinational_point(index, point)?,
                    "three_state_enable" => self.enable_point(index, point)?,
                    "three_state_disable" => self.disable_point(index, point)?,
                    other => bail!("{}: timing_type {} is not built", arc.label(), other),
                },
                PointKind::Capacitance { .. } => self.capacitance_point(index, point)?,
            };
            blocks.push(block);
        }
        let saves = self.saves(points)?;
        let ports: Vec<String> = self.pad.ports.iter().map(|port| net(port)).collect();
        let values = fields(&[
            ("batch", batch.to_string()),
            ("models", spice::library::section(Path::new(&self.models), &first.node.process)?),
            ("netlist", self.netlist.clone()),
            ("temp", first.node.temp.to_string()),
            ("solver", self.numerics.solver().to_string()),
            ("reltol", format!("{:e}", self.numerics.reltol)),
            ("trtol", format!("{}", self.trtol(points)?)),
            ("sources", self.sources(&first.node)?),
            ("ports", ports.join(" ")),
            ("saves", saves),
            ("points", blocks.join("\n")),
        ]);
        spice::deck::fill(FRAME, &values)
    }
}

impl<'a> DeckContext<'a> {
    /// The trtol of a deck's points, which must agree.
    fn trtol(&self, points: &[Point]) -> Result<f64> {
        let mut chosen: Option<f64> = None;
        for point in points {
            let trtol = match &point.kind {
                PointKind::Timing { arc, .. } => self.trtol_by_type.get(&arc.timing_type).copied().unwrap_or(self.numerics.trtol),
                PointKind::Capacitance { .. } => self.numerics.trtol,
            };
            if !(trtol.is_finite() && trtol > 0.0) {
                bail!("trtol {} must be positive", trtol);
            }
            match chosen {
                Some(other) if other != trtol => bail!("one deck holds points at trtol {} and {}", other, trtol),
                _ => chosen = Some(trtol),
            }
        }
        chosen.context("a deck needs at least one point")
    }

    /// A disable deck keeps only the nodes it measures and its drivers' currents, which
    /// ngspice does not save by default.
    fn saves(&self, points: &[Point]) -> Result<String> {
        let mut arcs: Vec<&ArcSpec> = Vec::new();
        for point in points {
            if let PointKind::Timing { arc, .. } = &point.kind {
                let known = arcs.iter().any(|other| other.pin == arc.pin && other.related_pin == arc.related_pin);
                if arc.timing_type == "three_state_disable" && !known {
                    arcs.push(arc);
                }
            }
        }
        let mut lines = Vec::new();
        for arc in arcs {
            let drivers = self
                .drivers
                .get(&arc.pin)
                .with_context(|| format!("no driver transistors were found for {}", arc.pin))?;
            lines.push(format!("save v({}) v({})", net(&arc.related_pin), net(&arc.pin)));
            for driver in drivers {
                lines.push(format!("save {}", driver.vector));
            }
        }
        Ok(lines.join("\n"))
    }
}

/// The pad at a mission profile, for the hot-carrier stress run: the inputs at their levels
/// for `mode`, `toggled` switching between its rails with `period` and `transition` (s), and
/// a capacitor of `load` (F) on `loaded`.
pub struct Mission<'a> {
    pub node: &'a Node,
    pub mode: &'a str,
    pub toggled: &'a str,
    pub period: f64,
    pub transition: f64,
    pub loaded: &'a str,
    pub load: f64,
}

/// Periods that a stress deck runs before the one whose samples it writes.
pub const STRESS_SETTLING_PERIODS: usize = 2;

impl<'a> DeckContext<'a> {
    /// A deck that runs the pad at a mission profile for STRESS_SETTLING_PERIODS periods and
    /// one more, and writes the saved `vectors` over the last one to `raw`, an ASCII rawfile.
    pub fn stress_deck(&self, mission: &Mission, vectors: &[String], raw: &str) -> Result<String> {
        if vectors.is_empty() {
            bail!("a stress deck saves at least one vector");
        }
        if !(mission.period.is_finite() && mission.period > 0.0 && mission.transition > 0.0 && mission.transition < mission.period / 2.0) {
            bail!("period {:e} s and transition {:e} s make no square wave", mission.period, mission.transition);
        }
        if mission.load < 0.0 || !mission.load.is_finite() {
            bail!("a load of {:e} F is no capacitor", mission.load);
        }
        let node = mission.node;
        let high = self.pin_volts(mission.toggled, node)?;
        let mut alters = self.state_alters(node, mission.mode)?;
        alters.push(format!("alter c_{} = {:e}", net(mission.loaded).to_lowercase(), mission.load.max(1e-18)));
        let (stimulus, connect) = self.stimulus(mission.toggled)?;
        alters.extend(connect);
        let width = mission.period / 2.0 - mission.transition;
        alters.push(format!(
            "alter {} = {}",
            stimulus,
            pulse(0.0, high, T_EDGE, mission.transition, mission.transition, width, mission.period)
        ));
        let tstart = T_EDGE + STRESS_SETTLING_PERIODS as f64 * mission.period;
        let tstop = tstart + mission.period;
        // the step resolves each edge into about fifty points
        let tmax = mission.transition / 50.0;
        let mut lines = alters;
        lines.push(format!("tran {:e} {:e} {:e} {:e}", tmax, tstop, tstart, tmax));
        lines.push("set filetype=ascii".to_string());
        lines.push(format!("write {}", raw));
        let saves: Vec<String> = vectors.iter().map(|vector| format!("save \"{}\"", vector)).collect();
        let ports: Vec<String> = self.pad.ports.iter().map(|port| net(port)).collect();
        let values = fields(&[
            ("batch", "hot-carrier stress".to_string()),
            ("models", spice::library::section(Path::new(&self.models), &node.process)?),
            ("netlist", self.netlist.clone()),
            ("temp", node.temp.to_string()),
            ("solver", self.numerics.solver().to_string()),
            ("reltol", format!("{:e}", self.numerics.reltol)),
            ("trtol", format!("{}", self.numerics.trtol)),
            ("sources", self.sources(node)?),
            ("ports", ports.join(" ")),
            ("saves", saves.join("\n")),
            ("points", lines.join("\n")),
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
    if let Some(start) = values.get("pin_start") {
        if start.abs() > limit {
            failed.push(("pin_start".to_string(), format!("output at {:.4} V before the enable, rail 0 V", start)));
        }
    }
    failed
}

/// A disable point whose driver carried almost nothing before the edge found no driver, and
/// one whose current share is still above the threshold at the end of the window was cut off.
pub fn disable_failures(values: &BTreeMap<String, f64>, floor: f64, leak_share: f64) -> Vec<(String, String)> {
    let mut failed = Vec::new();
    for edge in ["rise", "fall"] {
        let settled = format!("settled_{}", edge);
        if let Some(current) = values.get(&settled) {
            if !(*current >= floor) {
                failed.push((settled, format!("driver current {:e} A before the disable, below {:e} A", current, floor)));
            }
        }
        let end = format!("share_end_{}", edge);
        if let Some(share) = values.get(&end) {
            if !(*share <= leak_share) {
                failed.push((end, format!("driver current at {:e} of its settled value at the end of the window", share)));
            }
        }
    }
    failed
}

#[cfg(test)]
mod tests {
    use super::*;

    fn node(io: f64, temp: f64) -> Node {
        Node { process: "tt".into(), core: 1.8, io, temp, age: 0.0 }
    }

    #[test]
    fn window_share_follows_supply_and_temperature() {
        // exactly 1 where the windows were sized, so those decks stay as they were
        assert_eq!(window_share(&node(3.3, 25.0)).unwrap(), 1.0);
        // by hand: (3.0 / 3.3) (2.6 / 2.3)^1.3 (373.15 / 298.15)^1.5 = 0.90909 x 1.17268 x 1.40017
        let hand = (3.0 / 3.3) * (2.6f64 / 2.3).powf(1.3) * (373.15f64 / 298.15).powf(1.5);
        assert!((hand - 1.4927).abs() < 1e-3, "{}", hand);
        assert!((window_share(&node(3.0, 100.0)).unwrap() - hand).abs() < 1e-12);
        // heat alone and a low supply alone both lengthen it
        assert!((window_share(&node(3.3, 100.0)).unwrap() - (373.15f64 / 298.15).powf(1.5)).abs() < 1e-12);
        assert!(window_share(&node(1.65, 25.0)).unwrap() > 1.5);
        // a faster node keeps the sized window: never below 1, in either direction
        assert_eq!(window_share(&node(5.5, 25.0)).unwrap(), 1.0);
        assert_eq!(window_share(&node(3.3, -40.0)).unwrap(), 1.0);
        assert!(window_share(&node(3.3, 25.1)).unwrap() > 1.0);
        assert!(window_share(&node(3.29, 25.0)).unwrap() > 1.0);
        // no drive at or below the threshold, nor below absolute zero: refused, never a share
        assert!(window_share(&node(0.7, 25.0)).is_err());
        assert!(window_share(&node(0.69, 25.0)).is_err());
        assert!(window_share(&node(0.71, 25.0)).unwrap() > 1.0);
        assert!(window_share(&node(f64::NAN, 25.0)).is_err());
        assert!(window_share(&node(3.3, -273.15)).is_err());
    }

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
    fn enable_starts_at_the_other_rail() {
        let mut start = values(3.3, 0.0);
        start.insert("pin_start".to_string(), 0.016);
        assert!(settle_failures(&start, 3.3).is_empty());
        start.insert("pin_start".to_string(), 0.017);
        assert_eq!(settle_failures(&start, 3.3)[0].0, "pin_start");
    }

    #[test]
    fn disable_limits() {
        let point = |settled: f64, share: f64| -> BTreeMap<String, f64> {
            [
                ("settled_rise".to_string(), settled),
                ("settled_fall".to_string(), 3e-3),
                ("share_end_rise".to_string(), 1e-4),
                ("share_end_fall".to_string(), share),
            ]
            .into_iter()
            .collect()
        };
        assert!(disable_failures(&point(3e-3, 1e-4), 3.3e-5, 1e-3).is_empty());
        assert!(disable_failures(&point(3.31e-5, 1e-3), 3.3e-5, 1e-3).is_empty());
        assert_eq!(disable_failures(&point(3.29e-5, 1e-4), 3.3e-5, 1e-3)[0].0, "settled_rise");
        assert_eq!(disable_failures(&point(3e-3, 1.01e-3), 3.3e-5, 1e-3)[0].0, "share_end_fall");
        assert_eq!(disable_failures(&point(f64::NAN, f64::NAN), 3.3e-5, 1e-3).len(), 2);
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
