use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};

/// One transistor of the cell: an X card of a kit fet.
#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub model: String,
    /// Drain, gate, source and bulk.
    pub nodes: [String; 4],
    /// Every parameter of the card as written (m, w, l, sa and the like).
    pub params: Vec<String>,
    pub pmos: bool,
    /// m x W/L, over which the stress floors are taken.
    pub squares: f64,
}

/// A flat cell: its ports and the tokens of every card, in order.
struct Cell {
    name: String,
    ports: Vec<String>,
    cards: Vec<Vec<String>>,
}

/// Reads a flat netlist (as `prepare` and `extract` write them): comment lines, then the
/// cell's subcircuit alone, whose element names may hold the flattener's dots.
fn read_cell(text: &str, cell: &str) -> Result<Cell> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (offset, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if trimmed.contains('$') || trimmed.contains(';') {
            bail!("line {}: inline comments are not read", offset + 1);
        }
        match trimmed.strip_prefix('+') {
            Some(rest) => match lines.last_mut() {
                Some(last) => {
                    last.1.push(' ');
                    last.1.push_str(rest);
                }
                None => bail!("line {}: a continuation with no card before it", offset + 1),
            },
            None => lines.push((offset + 1, trimmed.to_string())),
        }
    }
    let mut found: Option<Cell> = None;
    let mut open = false;
    let mut closed = false;
    for (number, line) in lines {
        let tokens: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        let head = tokens[0].to_ascii_lowercase();
        if head == ".subckt" {
            if open || closed {
                bail!("line {}: a second subcircuit; an aged netlist is made from the cell alone", number);
            }
            let name = tokens.get(1).with_context(|| format!("line {}: .SUBCKT without a name", number))?;
            if !name.eq_ignore_ascii_case(cell) {
                bail!("line {}: subcircuit {} is not the cell {}", number, name, cell);
            }
            found = Some(Cell { name: name.clone(), ports: tokens[2..].to_vec(), cards: Vec::new() });
            open = true;
        } else if head == ".ends" {
            if !open {
                bail!("line {}: .ENDS with no open subcircuit", number);
            }
            open = false;
            closed = true;
        } else if !open {
            bail!("line {}: {} stands outside the cell", number, tokens[0]);
        } else if head.starts_with('.') {
            bail!("line {}: control card {} inside the cell is not read", number, tokens[0]);
        } else if let Some(cell) = found.as_mut() {
            cell.cards.push(tokens);
        }
    }
    if open {
        bail!("the subcircuit {} is not closed", cell);
    }
    found.with_context(|| format!("the netlist has no subcircuit {}", cell))
}

/// The model and node count of an X card that is a kit fet.
fn fet_model(card: &[String]) -> Option<String> {
    if !card[0].starts_with(['X', 'x']) {
        return None;
    }
    let end = card.iter().position(|token| token.contains('=')).unwrap_or(card.len());
    // SPICE names are case-blind: a card that spells the kit model in capitals is a kit fet too
    let model = card.get(end.checked_sub(1)?)?.to_ascii_lowercase();
    (end == 6 && model.starts_with(spice::netlist::LEAF_PREFIX) && model.contains("fet")).then_some(model)
}

/// Every transistor of the cell.
pub fn transistors(text: &str, cell: &str) -> Result<Vec<Transistor>> {
    let read = read_cell(text, cell)?;
    let mut found = Vec::new();
    for card in &read.cards {
        let Some(model) = fet_model(card) else { continue };
        let params: Vec<String> = card[6..].to_vec();
        let number = |key: &str| -> Result<Option<f64>> {
            let Some(token) = params.iter().find(|token| token.split_once('=').is_some_and(|(name, _)| name.eq_ignore_ascii_case(key))) else {
                return Ok(None);
            };
            let text = token.split_once('=').map(|(_, value)| value).unwrap_or("");
            let value: f64 = text.parse().with_context(|| format!("{} has {}, which is no number", card[0], token))?;
            if !(value.is_finite() && value > 0.0) {
                bail!("{} has {}", card[0], token);
            }
            Ok(Some(value))
        };
        let width = number("w")?.with_context(|| format!("{} has no w", card[0]))?;
        let length = number("l")?.with_context(|| format!("{} has no l", card[0]))?;
        let squares = number("m")?.unwrap_or(1.0) * width / length;
        found.push(Transistor {
            name: card[0].clone(),
            pmos: model.contains("pfet"),
            model,
            nodes: [card[1].clone(), card[2].clone(), card[3].clone(), card[4].clone()],
            params,
            squares,
        });
    }
    if found.is_empty() {
        bail!("the cell {} holds no transistor", cell);
    }
    let mut names = BTreeSet::new();
    for transistor in &found {
        if !names.insert(transistor.name.to_ascii_lowercase()) {
            bail!("transistor {} is named twice", transistor.name);
        }
    }
    Ok(found)
}

/// The node between a transistor's gate source and its gate.
/// Whether a netlist holds the gate sources that `aged_netlist` writes: decks on it then take
/// Sparse (doc/results.md, aged-op-1).
pub fn has_gate_sources(text: &str) -> bool {
    text.lines().any(|line| {
        let mut tokens = line.split_whitespace();
        let name = tokens.next().unwrap_or_default();
        name.len() > 1 && name[..1].eq_ignore_ascii_case("v") && name.ends_with(".ageing") && tokens.any(|node| node.ends_with(".ageing_gate"))
    })
}

pub fn inner_gate(device: &str) -> String {
    format!("{}.ageing_gate", device)
}

fn source_name(device: &str) -> String {
    format!("V{}.ageing", device)
}

fn write_cell(cell: &Cell, header: &str) -> String {
    let mut out = String::new();
    for line in header.lines() {
        out.push_str("* ");
        out.push_str(line);
        out.push('\n');
    }
    out.push('\n');
    let mut line = format!(".SUBCKT {}", cell.name);
    for port in &cell.ports {
        if line.len() + port.len() + 1 > 100 {
            out.push_str(&line);
            out.push('\n');
            line = "+".to_string();
        }
        line.push(' ');
        line.push_str(port);
    }
    out.push_str(&line);
    out.push('\n');
    for card in &cell.cards {
        out.push_str(&card.join(" "));
        out.push('\n');
    }
    out.push_str(&format!(".ENDS {}\n", cell.name));
    out
}

/// The cell with a DC source in series with every transistor's gate whose shift is above 0,
/// oriented to reduce its drive: for an nfet V(gate) - V(inner gate) = dV, for a pfet the
/// opposite. A transistor whose shift is 0 keeps its gate as it was: its source would be a
/// short, and on the pad the 629 sources of 0 V of 1009 doubled the time of signoff's
/// transient for an identical waveform (doc/results.md, zero-sources-1). `shifts` holds every
/// transistor's dV by name; a transistor without one, or a shift for none, fails.
pub fn aged_netlist(text: &str, cell: &str, shifts: &BTreeMap<String, f64>, header: &str) -> Result<String> {
    let mut read = read_cell(text, cell)?;
    let mut used = BTreeSet::new();
    let mut cards = Vec::with_capacity(read.cards.len() * 2);
    for mut card in read.cards.drain(..) {
        let Some(model) = fet_model(&card) else {
            cards.push(card);
            continue;
        };
        let dv = *shifts.get(&card[0]).with_context(|| format!("no gate shift is given for {}", card[0]))?;
        if !(dv.is_finite() && dv >= 0.0) {
            bail!("{}: gate shift {} is not a non-negative number", card[0], dv);
        }
        used.insert(card[0].clone());
        if dv == 0.0 {
            cards.push(card);
            continue;
        }
        let gate = card[2].clone();
        let inner = inner_gate(&card[0]);
        let (plus, minus) = if model.contains("pfet") { (inner.clone(), gate) } else { (gate, inner.clone()) };
        cards.push(vec![source_name(&card[0]), plus, minus, "DC".to_string(), format!("{:e}", dv)]);
        card[2] = inner;
        cards.push(card);
    }
    if let Some(extra) = shifts.keys().find(|name| !used.contains(*name)) {
        bail!("a gate shift is given for {}, which is no transistor of {}", extra, cell);
    }
    read.cards = cards;
    Ok(write_cell(&read, header))
}

/// The gate source of each transistor in an aged netlist, signed as V(gate) - V(inner gate)
/// for an nfet and the opposite for a pfet, so that a shift that reduces drive reads positive;
/// a transistor without a source (a shift of 0) reads 0. A netlist without any gate source is
/// no aged netlist and fails.
pub fn read_shifts(text: &str, cell: &str) -> Result<BTreeMap<String, f64>> {
    let read = read_cell(text, cell)?;
    let mut fets: BTreeMap<String, (String, String)> = BTreeMap::new();
    for card in &read.cards {
        if let Some(model) = fet_model(card) {
            fets.insert(card[0].clone(), (model, card[2].clone()));
        }
    }
    let mut shifts = BTreeMap::new();
    for card in read.cards.iter().filter(|card| card[0].starts_with(['V', 'v']) && card[0].ends_with(".ageing")) {
        let device = card[0][1..card[0].len() - ".ageing".len()].to_string();
        let (model, gate) = fets.get(&device).with_context(|| format!("gate source {} serves no transistor", card[0]))?;
        let inner = inner_gate(&device);
        if *gate != inner {
            bail!("{} has its gate on {}, not on {}", device, gate, inner);
        }
        if card.len() != 5 || !card[3].eq_ignore_ascii_case("dc") {
            bail!("{} is not a DC source", card[0]);
        }
        let value: f64 = card[4].parse().with_context(|| format!("{} has a DC value that is no number", card[0]))?;
        let pmos = model.contains("pfet");
        let (toward, away) = if pmos { (&card[1], &card[2]) } else { (&card[2], &card[1]) };
        let signed = if *toward == inner {
            value
        } else if *away == inner {
            -value
        } else {
            bail!("{} does not touch {}", card[0], inner);
        };
        shifts.insert(device, signed);
    }
    if shifts.is_empty() {
        bail!("{} holds no gate source, so it is no aged netlist", cell);
    }
    for (name, (_, gate)) in &fets {
        if !shifts.contains_key(name) {
            // an inner gate without its source would float
            if *gate == inner_gate(name) {
                bail!("transistor {} has its gate on {} and no gate source", name, gate);
            }
            shifts.insert(name.clone(), 0.0);
        }
    }
    Ok(shifts)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "\
* two devices
.SUBCKT pad A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.5 sa=0.265
XP1 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.0 l=0.5
XR1 Y VSS sky130_fd_pr__res_generic_po W=2 L=3
.ENDS pad
";

    fn shifts(n: f64, p: f64) -> BTreeMap<String, f64> {
        [("XN1".to_string(), n), ("XP1".to_string(), p)].into_iter().collect()
    }

    #[test]
    fn every_transistor_is_found_with_its_squares() {
        let found = transistors(CELL, "pad").unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!((found[0].name.as_str(), found[0].pmos, found[0].squares), ("XN1", false, 20.0));
        assert_eq!((found[1].name.as_str(), found[1].pmos, found[1].squares), ("XP1", true, 14.0));
        assert_eq!(found[0].params, vec!["m=2", "w=5.0", "l=0.5", "sa=0.265"]);
    }

    #[test]
    fn each_gate_gets_a_source_that_reduces_its_drive() {
        let text = aged_netlist(CELL, "pad", &shifts(0.05, 0.03), "aged for a test").unwrap();
        assert!(text.starts_with("* aged for a test\n"));
        assert!(text.contains("VXN1.ageing A XN1.ageing_gate DC 5e-2\nXN1 Y XN1.ageing_gate VSS VSS"), "{}", text);
        assert!(text.contains("VXP1.ageing XP1.ageing_gate A DC 3e-2\nXP1 Y XP1.ageing_gate VDD VDD"), "{}", text);
        assert!(text.contains("XR1 Y VSS sky130_fd_pr__res_generic_po"));
        let read = read_shifts(&text, "pad").unwrap();
        assert_eq!(read, shifts(0.05, 0.03));
    }

    #[test]
    fn a_shift_of_zero_keeps_its_gate_and_reads_back_as_zero() {
        let text = aged_netlist(CELL, "pad", &shifts(0.05, 0.0), "aged for a test").unwrap();
        assert!(text.contains("VXN1.ageing A XN1.ageing_gate DC 5e-2\nXN1 Y XN1.ageing_gate VSS VSS"), "{}", text);
        assert!(text.contains("XP1 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5"), "{}", text);
        assert!(!text.contains("VXP1.ageing") && !text.contains("XP1.ageing_gate"), "{}", text);
        assert_eq!(read_shifts(&text, "pad").unwrap(), shifts(0.05, 0.0));
        // the other way round
        let text = aged_netlist(CELL, "pad", &shifts(0.0, 0.03), "aged for a test").unwrap();
        assert!(text.contains("XN1 Y A VSS VSS") && text.contains("VXP1.ageing XP1.ageing_gate A DC 3e-2"), "{}", text);
        assert_eq!(read_shifts(&text, "pad").unwrap(), shifts(0.0, 0.03));
        // every shift 0 writes no source, and that netlist reads as no aged one
        let text = aged_netlist(CELL, "pad", &shifts(0.0, 0.0), "aged for a test").unwrap();
        assert!(!has_gate_sources(&text));
        assert!(read_shifts(&text, "pad").is_err());
        // an inner gate left without its source fails
        let text = aged_netlist(CELL, "pad", &shifts(0.05, 0.03), "aged for a test").unwrap();
        let cut = text.replace("VXP1.ageing XP1.ageing_gate A DC 3e-2\n", "");
        assert_ne!(cut, text);
        assert!(read_shifts(&cut, "pad").unwrap_err().to_string().contains("no gate source"));
    }

    #[test]
    fn an_aged_netlist_is_told_from_a_fresh_one() {
        let text = aged_netlist(CELL, "pad", &shifts(0.05, 0.03), "aged for a test").unwrap();
        assert!(has_gate_sources(&text));
        assert!(!has_gate_sources(CELL));
        // a source of another name, or a comment naming one, is no gate source
        assert!(!has_gate_sources(&CELL.replace("XR1 Y VSS", "V1 Y VSS DC 0\nXR1 Y VSS")));
        assert!(!has_gate_sources("* VXN1.ageing A XN1.ageing_gate DC 5e-2\n"));
    }

    #[test]
    fn a_model_in_capitals_is_a_kit_fet_too() {
        let upper = CELL.replace("sky130_fd_pr__pfet_g5v0d10v5", "SKY130_FD_PR__PFET_G5V0D10V5");
        let found = transistors(&upper, "pad").unwrap();
        assert_eq!(found.len(), 2);
        assert!(found[1].pmos && found[1].model == "sky130_fd_pr__pfet_g5v0d10v5", "{:?}", found[1]);
        let text = aged_netlist(&upper, "pad", &shifts(0.05, 0.03), "aged for a test").unwrap();
        assert!(text.contains("VXP1.ageing XP1.ageing_gate A DC 3e-2\nXP1 Y XP1.ageing_gate VDD VDD SKY130_FD_PR__PFET_G5V0D10V5"), "{}", text);
    }

    #[test]
    fn a_missing_or_stray_or_negative_shift_fails() {
        let mut only_one = shifts(0.05, 0.03);
        only_one.remove("XP1");
        assert!(aged_netlist(CELL, "pad", &only_one, "h").is_err());
        let mut stray = shifts(0.05, 0.03);
        stray.insert("XN9".to_string(), 0.01);
        assert!(aged_netlist(CELL, "pad", &stray, "h").is_err());
        assert!(aged_netlist(CELL, "pad", &shifts(-0.01, 0.03), "h").is_err());
        assert!(aged_netlist(CELL, "pad", &shifts(f64::NAN, 0.03), "h").is_err());
        assert!(aged_netlist(CELL, "nopad", &shifts(0.05, 0.03), "h").is_err());
        // a fresh netlist has no gate source to read
        assert!(read_shifts(CELL, "pad").is_err());
    }
}
