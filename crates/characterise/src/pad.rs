use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use liberty::ast::Group;
use liberty::header::HeaderFacts;

use crate::config::{parse_when, Modes};

#[derive(Clone, Debug, PartialEq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug)]
pub struct PinInfo {
    pub direction: Direction,
    pub power: Option<String>,
}

/// The pad as the decks see it: ports in netlist order, and each pin's direction and supply.
#[derive(Clone, Debug)]
pub struct Pad {
    pub cell: String,
    pub ports: Vec<String>,
    pub pins: BTreeMap<String, PinInfo>,
    pub header: HeaderFacts,
}

/// A grid node: one process, two supplies, one temperature and one age.
#[derive(Clone, Debug, PartialEq)]
pub struct Node {
    pub process: String,
    pub core: f64,
    pub io: f64,
    pub temp: f64,
    pub age: f64,
}

impl Node {
    pub fn name(&self) -> String {
        let temp = if self.temp < 0.0 {
            format!("n{:02}C", -self.temp.round() as i64)
        } else {
            format!("{:03}C", self.temp.round() as i64)
        };
        let volts = |value: f64| format!("{:.2}", value).replace('.', "v");
        format!("{}_{}_{}_{}_{}y", self.process, temp, volts(self.core), volts(self.io), self.age)
    }
}

/// Net name of a pin in our decks; ngspice gets no brackets.
pub fn net(pin: &str) -> String {
    pin.replace('[', "_").replace(']', "")
}

impl Pad {
    /// Pins, directions and supplies from the kit Liberty; port order from the prepared netlist.
    pub fn from_kit(kit: &Group, header: HeaderFacts, netlist: &str, cell_name: &str) -> Result<Pad> {
        let cell = kit
            .group("cell", cell_name)
            .with_context(|| format!("kit library has no cell {}", cell_name))?;
        let mut pins = BTreeMap::new();
        let mut add_pin = |pin: &Group, bus_direction: Option<&str>| -> Result<()> {
            let name = pin.name().context("pin without a name")?.to_string();
            let direction = pin
                .simple("direction")
                .map(|value| value.text.clone())
                .or(bus_direction.map(str::to_string))
                .with_context(|| format!("pin {} has no direction", name))?;
            let direction = match direction.as_str() {
                "input" => Direction::Input,
                "output" => Direction::Output,
                "inout" => Direction::Inout,
                other => bail!("pin {} has direction '{}'", name, other),
            };
            let power = pin.simple("related_power_pin").map(|value| value.text.clone());
            pins.insert(name, PinInfo { direction, power });
            Ok(())
        };
        for pin in cell.groups("pin") {
            add_pin(pin, None)?;
        }
        for bus in cell.groups("bus") {
            let direction = bus.simple("direction").map(|value| value.text.clone());
            for pin in bus.groups("pin") {
                add_pin(pin, direction.as_deref())?;
            }
        }
        let ports = subckt_ports(netlist, cell_name)?;
        Ok(Pad { cell: cell_name.to_string(), ports, pins, header })
    }

    pub fn power_of(&self, pin: &str) -> Result<&str> {
        self.pins
            .get(pin)
            .and_then(|info| info.power.as_deref())
            .with_context(|| format!("pin {} has no related_power_pin in the kit library", pin))
    }

    /// Level of every input pin (as a supply name or "0") for a `when`, after the mode table.
    pub fn input_levels(&self, modes: &Modes, when: &str) -> Result<BTreeMap<String, String>> {
        let mut levels = BTreeMap::new();
        for (pin, info) in &self.pins {
            if info.direction != Direction::Input {
                continue;
            }
            let level = modes
                .static_pins
                .get(pin)
                .or_else(|| modes.signals.get(pin))
                .with_context(|| format!("input {} is missing from the mode table", pin))?;
            levels.insert(pin.clone(), level.clone());
        }
        for (pin, high) in parse_when(when)? {
            if modes.static_pins.contains_key(&pin) {
                bail!("when '{}' names the static mode pin {}", when, pin);
            }
            if !levels.contains_key(&pin) {
                bail!("when '{}' names {}, which is not an input of the pad", when, pin);
            }
            let level = if high { self.power_of(&pin)?.to_string() } else { "0".to_string() };
            levels.insert(pin, level);
        }
        Ok(levels)
    }
}

/// Port list of a subcircuit, continuation lines joined.
pub fn subckt_ports(netlist: &str, name: &str) -> Result<Vec<String>> {
    let mut lines = netlist.lines().peekable();
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        let is_header = words.next().map(|word| word.eq_ignore_ascii_case(".subckt")).unwrap_or(false)
            && words.next().map(|word| word.eq_ignore_ascii_case(name)).unwrap_or(false);
        if !is_header {
            continue;
        }
        let mut ports: Vec<String> = words.map(str::to_string).collect();
        while let Some(next) = lines.peek() {
            match next.trim_start().strip_prefix('+') {
                Some(rest) => {
                    ports.extend(rest.split_whitespace().map(str::to_string));
                    lines.next();
                }
                None => break,
            }
        }
        ports.retain(|port| !port.contains('='));
        if ports.is_empty() {
            bail!("subcircuit {} has no ports", name);
        }
        return Ok(ports);
    }
    bail!("netlist has no subcircuit {}", name)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn node_names() {
        let node = Node { process: "tt".into(), core: 1.8, io: 3.3, temp: 25.0, age: 0.0 };
        assert_eq!(node.name(), "tt_025C_1v80_3v30_0y");
        let cold = Node { process: "ss".into(), core: 1.6, io: 1.65, temp: -40.0, age: 10.0 };
        assert_eq!(cold.name(), "ss_n40C_1v60_1v65_10y");
    }

    #[test]
    fn ports_with_continuations() {
        let text = "* x\n.SUBCKT top A B\n+ C[1] D\nX1 A B sub\n.ENDS\n";
        assert_eq!(subckt_ports(text, "top").unwrap(), vec!["A", "B", "C[1]", "D"]);
        assert!(subckt_ports(text, "other").is_err());
    }
}
