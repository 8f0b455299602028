use std::collections::{BTreeSet, VecDeque};

use anyhow::{bail, Context, Result};

/// A transistor of a pin's output driver and the ngspice vector of its channel current.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverDevice {
    pub name: String,
    pub model: String,
    pub vector: String,
}

enum Card {
    Resistor { nodes: [String; 2] },
    /// A voltage source, such as the DC source in series with an aged transistor's gate.
    Source { nodes: [String; 2] },
    Fet { name: String, model: String, instance: bool, nodes: [String; 4] },
}

fn logical_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.split(['$', ';']).next().unwrap_or("").trim_end();
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match trimmed.strip_prefix('+') {
            Some(rest) => match lines.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(rest);
                }
                None => lines.push(rest.to_string()),
            },
            None => lines.push(trimmed.to_string()),
        }
    }
    lines
}

fn card(tokens: &[&str]) -> Option<Card> {
    let name = tokens[0].to_ascii_lowercase();
    let lower = |token: &str| token.to_ascii_lowercase();
    match name.chars().next()? {
        'r' if tokens.len() >= 3 => Some(Card::Resistor { nodes: [lower(tokens[1]), lower(tokens[2])] }),
        'v' if tokens.len() >= 3 => Some(Card::Source { nodes: [lower(tokens[1]), lower(tokens[2])] }),
        'm' if tokens.len() >= 6 => Some(Card::Fet {
            name,
            model: lower(tokens[5]),
            instance: false,
            nodes: [lower(tokens[1]), lower(tokens[2]), lower(tokens[3]), lower(tokens[4])],
        }),
        'x' => {
            let end = tokens.iter().position(|token| token.contains('=')).unwrap_or(tokens.len());
            if end < 3 {
                return None;
            }
            let model = lower(tokens[end - 1]);
            let nodes: Vec<String> = tokens[1..end - 1].iter().map(|token| lower(token)).collect();
            if model.contains("fet") && nodes.len() == 4 {
                Some(Card::Fet {
                    name,
                    model,
                    instance: true,
                    nodes: [nodes[0].clone(), nodes[1].clone(), nodes[2].clone(), nodes[3].clone()],
                })
            } else if model.contains("res") && nodes.len() >= 2 {
                Some(Card::Resistor { nodes: [nodes[0].clone(), nodes[1].clone()] })
            } else {
                None
            }
        }
        _ => None,
    }
}

/// Transistors of `cell` whose drain or source reaches `pin` directly or through resistors,
/// leaving out those whose gate sits on a supply (clamps). `instance` is the cell's instance
/// name in the deck.
pub fn pin_drivers(netlist: &str, cell: &str, pin: &str, supplies: &[String], instance: &str) -> Result<Vec<DriverDevice>> {
    let mut inside = false;
    let mut found_cell = false;
    let mut cards = Vec::new();
    for line in logical_lines(netlist) {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let head = tokens[0].to_ascii_lowercase();
        if head == ".subckt" {
            inside = tokens.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell));
            found_cell |= inside;
            continue;
        }
        if head == ".ends" {
            inside = false;
            continue;
        }
        if inside && !head.starts_with('.') {
            if let Some(card) = card(&tokens) {
                cards.push(card);
            }
        }
    }
    if !found_cell {
        bail!("netlist has no subcircuit {}", cell);
    }

    // NETS REACHED THROUGH RESISTORS
    let mut reached: BTreeSet<String> = BTreeSet::from([pin.to_ascii_lowercase()]);
    let mut queue = VecDeque::from([pin.to_ascii_lowercase()]);
    while let Some(net) = queue.pop_front() {
        for card in &cards {
            if let Card::Resistor { nodes } = card {
                for (this, other) in [(&nodes[0], &nodes[1]), (&nodes[1], &nodes[0])] {
                    if *this == net && reached.insert(other.clone()) {
                        queue.push_back(other.clone());
                    }
                }
            }
        }
    }

    let supplies: BTreeSet<String> = supplies.iter().map(|supply| supply.to_ascii_lowercase()).collect();
    let instance = instance.to_ascii_lowercase();
    let mut drivers = Vec::new();
    for card in &cards {
        let Card::Fet { name, model, instance: is_instance, nodes } = card else {
            continue;
        };
        let touches = reached.contains(&nodes[0]) || reached.contains(&nodes[2]);
        // a gate behind a voltage source (an aged netlist's gate source) sits a fixed offset
        // from the net on the source's other side, so a clamp stays a clamp once aged
        let mut gates = vec![nodes[1].clone()];
        for card in &cards {
            if let Card::Source { nodes: ends } = card {
                if ends[0] == nodes[1] {
                    gates.push(ends[1].clone());
                } else if ends[1] == nodes[1] {
                    gates.push(ends[0].clone());
                }
            }
        }
        if !touches || gates.iter().any(|gate| supplies.contains(gate) || gate == "0") {
            continue;
        }
        let vector = if *is_instance {
            format!("@m.{}.{}.m{}[id]", instance, name, model)
        } else {
            format!("@m.{}.{}[id]", instance, name)
        };
        drivers.push(DriverDevice { name: name.clone(), model: model.clone(), vector });
    }
    if drivers.is_empty() {
        bail!("no transistor of {} reaches {} with its drain or source", cell, pin);
    }
    Ok(drivers)
}

/// ngspice lines that sum the drivers' channel current magnitudes into `name`.
pub fn current_sum(drivers: &[DriverDevice], name: &str) -> Result<String> {
    let first = drivers.first().context("a current sum needs at least one driver")?;
    let mut lines = vec![format!("let {} = abs({})", name, first.vector)];
    for driver in &drivers[1..] {
        lines.push(format!("let {} = {} + abs({})", name, name, driver.vector));
    }
    Ok(lines.join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "\
* driver search
.subckt pad PAD OUT VDDIO VSSIO
XPU PAD g_up VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6 m=10
XPD VSSIO g_down PAD VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5
+ l=0.6
RW PAD weak 5k
MW weak g_weak VDDIO VDDIO pweak w=1u l=1u
XCLAMP PAD VSSIO VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.6
XIN in_h PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6
XR PAD far sky130_fd_pr__res_generic_po w=2 l=3
XFAR far g_far 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6
.model pweak pmos level=1
.ends
.subckt other PAD
XOTHER PAD g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
";

    fn supplies() -> Vec<String> {
        vec!["VDDIO".to_string(), "VSSIO".to_string()]
    }

    #[test]
    fn finds_direct_and_resistive_drivers_only() {
        let drivers = pin_drivers(CELL, "pad", "PAD", &supplies(), "XDUT").unwrap();
        let names: Vec<&str> = drivers.iter().map(|driver| driver.name.as_str()).collect();
        assert_eq!(names, vec!["xpu", "xpd", "mw", "xfar"]);
        assert_eq!(drivers[0].vector, "@m.xdut.xpu.msky130_fd_pr__pfet_g5v0d10v5[id]");
        assert_eq!(drivers[2].vector, "@m.xdut.mw[id]");
    }

    #[test]
    fn an_aged_clamp_stays_out_and_an_aged_driver_stays_in() {
        // the aged netlist writer's gate sources: V(gate) - V(inner gate) = dV for an nfet
        let aged = CELL
            .replace("XCLAMP PAD VSSIO VSSIO", "VXCLAMP.ageing VSSIO XCLAMP.ageing_gate DC 2e-2\nXCLAMP PAD XCLAMP.ageing_gate VSSIO")
            .replace("XPD VSSIO g_down PAD", "VXPD.ageing g_down XPD.ageing_gate DC 3e-2\nXPD VSSIO XPD.ageing_gate PAD");
        assert_ne!(aged, CELL);
        let drivers = pin_drivers(&aged, "pad", "PAD", &supplies(), "XDUT").unwrap();
        let names: Vec<&str> = drivers.iter().map(|driver| driver.name.as_str()).collect();
        assert_eq!(names, vec!["xpu", "xpd", "mw", "xfar"]);
    }

    #[test]
    fn refuses_a_missing_cell_or_pin() {
        assert!(pin_drivers(CELL, "nopad", "PAD", &supplies(), "XDUT").is_err());
        assert!(pin_drivers(CELL, "pad", "NOPIN", &supplies(), "XDUT").is_err());
    }

    #[test]
    fn sums_magnitudes() {
        let drivers = pin_drivers(CELL, "pad", "PAD", &supplies(), "XDUT").unwrap();
        let text = current_sum(&drivers[..2], "driver_current").unwrap();
        assert_eq!(
            text,
            "let driver_current = abs(@m.xdut.xpu.msky130_fd_pr__pfet_g5v0d10v5[id])\n\
             let driver_current = driver_current + abs(@m.xdut.xpd.msky130_fd_pr__nfet_g5v0d10v5[id])"
        );
        assert!(current_sum(&[], "driver_current").is_err());
    }
}
