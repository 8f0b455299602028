use std::collections::{BTreeMap, HashMap, HashSet};

use anyhow::{anyhow, bail, Context, Result};

use crate::netlist::{flatten_library, parse, Element, FlatNetlist, LEAF_PREFIX};

// READING MAGIC'S NETLIST

/// Magic's flat netlist with its inline annotations removed.
#[derive(Debug, Clone)]
pub struct MagicNetlist {
    pub netlist: FlatNetlist,
    /// Capacitors that ext2spice marked `**FLOATING` (metal with no device on it).
    pub floating: usize,
}

/// ext2spice appends `$ **FLOATING` to the capacitors of metal islands. A `$` after
/// white space starts an inline comment in ngspice as well, so it is cut the same way.
pub fn read_magic(text: &str, top: &str) -> Result<MagicNetlist> {
    let mut floating = 0;
    let mut kept = String::with_capacity(text.len());
    for (offset, line) in text.lines().enumerate() {
        let cut = match line.find(" $") {
            Some(position) => {
                let comment = line[position + 2..].trim();
                if comment != "**FLOATING" {
                    bail!("line {}: unknown ext2spice annotation '{}'", offset + 1, comment);
                }
                floating += 1;
                &line[..position]
            }
            None => line,
        };
        kept.push_str(&rename_split_nodes(cut));
        kept.push('\n');
    }
    let library = parse(&kept).context("reading Magic's netlist")?;
    let netlist = flatten_library(&library, top)?;
    for element in &netlist.elements {
        match element.kind() {
            'X' | 'R' | 'C' => {}
            other => bail!("{}: Magic wrote a card of kind {}, which the reduction does not handle", element.name, other),
        }
    }
    Ok(MagicNetlist { netlist, floating })
}

/// Marks the end of the net name in a node that extresist split from a net (`NET.n3`,
/// `NET.t0` become `NET#n3`, `NET#t0`), since a `.` in a name is a path separator to the
/// netlist reader; Magic's own names carry `#` already (`a_120_44#`).
pub const SPLIT_MARK: char = '#';

fn rename_split_nodes(line: &str) -> String {
    let trimmed = line.trim_start();
    if trimmed.starts_with('.') || trimmed.starts_with('*') {
        return line.to_string();
    }
    line.split(' ')
        .map(|token| match token.rsplit_once('.') {
            Some((base, suffix)) if is_split_suffix(suffix) && !base.is_empty() && !token.contains('=') => {
                format!("{}{}{}", base, SPLIT_MARK, suffix)
            }
            _ => token.to_string(),
        })
        .collect::<Vec<_>>()
        .join(" ")
}

fn is_split_suffix(suffix: &str) -> bool {
    let mut chars = suffix.chars();
    matches!(chars.next(), Some('n' | 't')) && !chars.as_str().is_empty() && chars.as_str().chars().all(|c| c.is_ascii_digit())
}

// NUMBERS

/// A SPICE number with its scale suffix (`0.30746f`, `10m`, `2meg`).
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .or_else(|| {
            // An 'e' that is not followed by a digit or sign is not an exponent.
            let position = lower.find('e')?;
            let next = lower[position + 1..].chars().next();
            (!matches!(next, Some(c) if c.is_ascii_digit() || c == '-' || c == '+')).then_some(position)
        })
        .unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => bail!("'{}' has an unknown scale suffix", text),
    };
    let value: f64 = number.parse().map_err(|_| anyhow!("'{}' is not a number", text))?;
    Ok(value * scale)
}

fn format_value(value: f64) -> String {
    let text = format!("{}", value);
    if text.len() <= 12 {
        text
    } else {
        format!("{:.9e}", value)
    }
}

// PORTS AND SUPPLY PIECES

/// Puts the ports in the kit's order. Both lists must hold the same names.
pub fn reorder_ports(netlist: &mut FlatNetlist, kit_ports: &[String]) -> Result<()> {
    let ours: HashSet<&str> = netlist.ports.iter().map(String::as_str).collect();
    let kit: HashSet<&str> = kit_ports.iter().map(String::as_str).collect();
    let mut missing: Vec<&str> = kit.difference(&ours).copied().collect();
    let mut extra: Vec<&str> = ours.difference(&kit).copied().collect();
    missing.sort();
    extra.sort();
    if !missing.is_empty() || !extra.is_empty() {
        bail!(
            "the layout's ports differ from the kit schematic's: missing {:?}, not in the schematic {:?}",
            missing,
            extra
        );
    }
    netlist.ports = kit_ports.to_vec();
    Ok(())
}

/// Nets drawn as separate labelled pieces of one supply, joined as the pad ring joins them.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Join {
    pub net: String,
    pub pieces: Vec<String>,
}

/// Renames every listed piece to its supply and drops it from the ports. A listed piece
/// that the layout lacks is an error.
pub fn join_pieces(netlist: &mut FlatNetlist, joins: &[Join]) -> Result<()> {
    let mut rename: HashMap<&str, &str> = HashMap::new();
    for join in joins {
        for piece in &join.pieces {
            if rename.insert(piece.as_str(), join.net.as_str()).is_some() {
                bail!("supply piece {} is listed twice", piece);
            }
        }
    }
    let mut seen: HashSet<String> = HashSet::new();
    netlist.ports.retain(|port| match rename.get(port.as_str()) {
        Some(_) => {
            seen.insert(port.clone());
            false
        }
        None => true,
    });
    for element in &mut netlist.elements {
        for node in &mut element.nodes {
            if let Some(net) = rename.get(node.as_str()) {
                seen.insert(node.clone());
                *node = net.to_string();
            }
        }
    }
    for piece in rename.keys() {
        if !seen.contains(*piece) {
            bail!("supply piece {} is not in the layout", piece);
        }
    }
    Ok(())
}

// EXACT REDUCTIONS

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Reductions {
    /// Fingers folded into another instance of the same nets, model and size.
    pub merged_fingers: usize,
    pub zero_capacitors: usize,
    pub dangling_capacitors: usize,
}

fn is_ground(node: &str) -> bool {
    node == "0" || node.eq_ignore_ascii_case("gnd")
}

/// Transistor fingers with the same drain, gate, source and bulk nets (in that order), model and
/// parameters, junction areas and perimeters included. ngspice multiplies an instance with
/// `m` as a whole, so m times the common area and perimeter gives their sums. Fingers whose
/// junctions differ stay apart: merging them at the mean moved the extracted PAD capacitance
/// by 0.18 percent. A finger drawn the other way round keeps its own instance too.
fn finger_key(element: &Element) -> Option<String> {
    let model = element.model()?.to_ascii_lowercase();
    if element.kind() != 'X' || !model.starts_with(LEAF_PREFIX) || !model.contains("fet") || element.nodes.len() != 4 {
        return None;
    }
    let mut key = element.nodes.join(" ");
    key.push('|');
    key.push_str(element.model()?);
    let mut others: Vec<String> = element
        .params()
        .filter(|param| !param.split('=').next().unwrap_or_default().eq_ignore_ascii_case("m"))
        .map(|param| param.to_ascii_lowercase())
        .collect();
    others.sort();
    key.push('|');
    key.push_str(&others.join(" "));
    Some(key)
}

fn multiplier(element: &Element) -> Result<f64> {
    match element.param("m") {
        Some(text) => spice_number(text).with_context(|| format!("m of {}", element.name)),
        None => Ok(1.0),
    }
}

fn merge_fingers(elements: Vec<Element>) -> Result<(Vec<Element>, usize)> {
    let mut groups: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (index, element) in elements.iter().enumerate() {
        if let Some(key) = finger_key(element) {
            groups.entry(key).or_default().push(index);
        }
    }
    let mut merged_into: HashMap<usize, Vec<usize>> = HashMap::new();
    let mut absorbed: HashSet<usize> = HashSet::new();
    for members in groups.values() {
        if members.len() > 1 {
            merged_into.insert(members[0], members.clone());
            absorbed.extend(members[1..].iter().copied());
        }
    }

    let mut kept = Vec::with_capacity(elements.len() - absorbed.len());
    for (index, element) in elements.iter().enumerate() {
        if absorbed.contains(&index) {
            continue;
        }
        let Some(members) = merged_into.get(&index) else {
            kept.push(element.clone());
            continue;
        };
        let mut total = 0.0;
        for &member in members {
            total += multiplier(&elements[member])?;
        }
        let mut tail: Vec<String> = element
            .tail
            .iter()
            .filter(|token| !token.split('=').next().unwrap_or_default().eq_ignore_ascii_case("m") || !token.contains('='))
            .cloned()
            .collect();
        tail.push(format!("m={}", format_value(total)));
        kept.push(Element { name: element.name.clone(), nodes: element.nodes.clone(), tail });
    }
    Ok((kept, absorbed.len()))
}

fn capacitance(element: &Element) -> Result<f64> {
    let value = element.tail.first().with_context(|| format!("{} has no value", element.name))?;
    spice_number(value).with_context(|| format!("value of {}", element.name))
}

/// Merges parallel fingers, drops zero-valued capacitors, then drops capacitors with an
/// end that touches nothing else, until none is left. Coupling stays.
pub fn reduce(netlist: &mut FlatNetlist) -> Result<Reductions> {
    let mut reductions = Reductions::default();
    let (elements, merged) = merge_fingers(std::mem::take(&mut netlist.elements))?;
    reductions.merged_fingers = merged;

    let mut kept = Vec::with_capacity(elements.len());
    for element in elements {
        if element.kind() == 'C' && capacitance(&element)? == 0.0 {
            reductions.zero_capacitors += 1;
        } else {
            kept.push(element);
        }
    }

    let ports: HashSet<String> = netlist.ports.iter().cloned().collect();
    loop {
        let mut uses: HashMap<&str, usize> = HashMap::new();
        for element in &kept {
            for node in &element.nodes {
                *uses.entry(node.as_str()).or_insert(0) += 1;
            }
        }
        let dangling: Vec<bool> = kept
            .iter()
            .map(|element| {
                element.kind() == 'C'
                    && element.nodes.iter().any(|node| {
                        !is_ground(node) && !ports.contains(node) && uses[node.as_str()] == 1
                    })
            })
            .collect();
        let count = dangling.iter().filter(|&&drop| drop).count();
        if count == 0 {
            break;
        }
        reductions.dangling_capacitors += count;
        let mut flags = dangling.into_iter();
        kept.retain(|_| !flags.next().unwrap_or(false));
    }
    netlist.elements = kept;
    Ok(reductions)
}

// CANONICAL ORDER

/// Place of a card kind in the canonical order: subcircuit devices, resistors, capacitors.
fn kind_rank(kind: char) -> u8 {
    match kind {
        'X' => 0,
        'R' => 1,
        'C' => 2,
        _ => 3,
    }
}

/// Significant figures kept of every extracted capacitor.
pub const CAPACITOR_FIGURES: usize = 4;

/// A capacitance in farads, rounded to CAPACITOR_FIGURES significant figures and written in
/// femtofarads.
pub fn capacitor_value(farads: f64) -> Result<String> {
    if !farads.is_finite() || farads <= 0.0 {
        bail!("capacitance {} is not a positive number", farads);
    }
    let rounded: f64 = format!("{:.*e}", CAPACITOR_FIGURES - 1, farads * 1e15).parse()?;
    Ok(format!("{}f", rounded))
}

/// Puts the cards into an order, and gives them names, that depend only on what each card
/// connects and carries, never on the order in which Magic wrote them. Magic writes the
/// same extraction with its capacitors in another order on every run, and ngspice numbers
/// its matrix by card order, so each order was a slightly different simulation.
///
/// Magic's sums also differ between runs in the last figure it writes (1e-5 fF) where a
/// value lies on a rounding midpoint (9 of 18618 capacitors over 7 runs), and a capacitor of
/// zero value is written in some runs and not in others. So every capacitor is rounded to
/// CAPACITOR_FIGURES significant figures, which moves none by more than 0.05 percent, and a
/// zero-valued one is left out, which changes nothing. The two ends of a capacitor or a
/// resistor card are put in name order, since neither has a sense. Cards are then sorted
/// by kind, model, nodes and the rest of the card, and numbered per kind from 0 (X0, R0,
/// C0). Cards that tie are identical, so their order cannot show. Returns the number of
/// zero-valued capacitors left out.
pub fn canonical(netlist: &mut FlatNetlist) -> Result<usize> {
    let mut zero = 0;
    let mut kept = Vec::with_capacity(netlist.elements.len());
    for mut element in std::mem::take(&mut netlist.elements) {
        if element.kind() == 'C' {
            let value = capacitance(&element)?;
            if value == 0.0 {
                zero += 1;
                continue;
            }
            element.tail[0] = capacitor_value(value).with_context(|| format!("value of {}", element.name))?;
        }
        if matches!(element.kind(), 'C' | 'R') && element.nodes.len() == 2 && element.nodes[0] > element.nodes[1] {
            element.nodes.swap(0, 1);
        }
        kept.push(element);
    }
    kept.sort_by(|a, b| {
        (kind_rank(a.kind()), a.kind(), a.model(), &a.nodes, &a.tail)
            .cmp(&(kind_rank(b.kind()), b.kind(), b.model(), &b.nodes, &b.tail))
    });
    let mut counts: HashMap<char, usize> = HashMap::new();
    for element in &mut kept {
        let kind = element.kind();
        let count = counts.entry(kind).or_insert(0);
        element.name = format!("{}{}", kind, count);
        *count += 1;
    }
    netlist.elements = kept;
    Ok(zero)
}

/// An extraction as `ark-derate extract` writes it, before the ESD mapping and the match.
#[derive(Debug, Clone)]
pub struct PreparedExtraction {
    /// Supply pieces joined, ports in the kit's order, cards in canonical order.
    pub full: FlatNetlist,
    /// The full netlist after the exact reductions, numbered again in canonical order, so
    /// that a zero-valued capacitor that one Magic run writes and another does not leaves
    /// its names unchanged. A card's name here need not be its name in `full`.
    pub reduced: FlatNetlist,
    pub reductions: Reductions,
    pub floating: usize,
    /// Zero-valued capacitors that Magic wrote and the canonical form leaves out.
    pub zero_capacitors: usize,
}

/// Reads Magic's netlist, joins the supply pieces, takes the kit's port order, puts the
/// cards in canonical form and reduces a copy exactly, which is put in canonical form again.
pub fn prepare_extraction(text: &str, top: &str, joins: &[Join], kit_ports: &[String]) -> Result<PreparedExtraction> {
    let magic = read_magic(text, top)?;
    let mut full = magic.netlist;
    join_pieces(&mut full, joins)?;
    reorder_ports(&mut full, kit_ports)?;
    let zero_capacitors = canonical(&mut full)?;
    let mut reduced = full.clone();
    let reductions = reduce(&mut reduced)?;
    canonical(&mut reduced)?;
    Ok(PreparedExtraction { full, reduced, reductions, floating: magic.floating, zero_capacitors })
}

/// A wire resistor of Magic's resistance extraction: an R card with a bare value and no model.
/// Drawn resistors (`sky130_fd_pr__res_generic_m1` and the like) name their model.
pub fn is_wire_resistor(element: &Element) -> bool {
    element.kind() == 'R' && element.model().is_none() && element.tail.len() == 1
}

/// The net that extresist split a node from: `NET#n3` and `NET#t0` come from `NET`.
fn split_base(node: &str) -> Option<&str> {
    let (base, suffix) = node.rsplit_once(SPLIT_MARK)?;
    (is_split_suffix(suffix) && !base.is_empty()).then_some(base)
}

/// The netlist with every wire resistor shorted, for a match against a schematic that has
/// none: the nodes that wire resistors join become one net, named as a port among them, or
/// as the net that extresist split them from when they all come from one, and otherwise
/// after the least of their names. Returns the copy and the number of resistors shorted.
/// A wire resistor with a zero or negative value, or one whose ends are two ports, is an error.
pub fn short_wire_resistors(netlist: &FlatNetlist) -> Result<(FlatNetlist, usize)> {
    let mut parent: HashMap<String, String> = HashMap::new();
    fn root(parent: &mut HashMap<String, String>, node: &str) -> String {
        let mut current = node.to_string();
        while let Some(next) = parent.get(&current) {
            if *next == current {
                break;
            }
            current = next.clone();
        }
        current
    }
    let mut shorted = 0;
    for element in netlist.elements.iter().filter(|element| is_wire_resistor(element)) {
        let ohms = spice_number(&element.tail[0]).with_context(|| format!("value of {}", element.name))?;
        if !(ohms > 0.0 && ohms.is_finite()) {
            bail!("wire resistor {} has the value {}", element.name, element.tail[0]);
        }
        if element.nodes.len() != 2 {
            bail!("wire resistor {} has {} nodes", element.name, element.nodes.len());
        }
        for node in &element.nodes {
            parent.entry(node.clone()).or_insert_with(|| node.clone());
        }
        let (a, b) = (root(&mut parent, &element.nodes[0]), root(&mut parent, &element.nodes[1]));
        if a != b {
            parent.insert(a, b);
        }
        shorted += 1;
    }
    let mut groups: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let nodes: Vec<String> = parent.keys().cloned().collect();
    for node in nodes {
        let top = root(&mut parent, &node);
        groups.entry(top).or_default().push(node);
    }
    let ports: HashSet<&str> = netlist.ports.iter().map(String::as_str).collect();
    let mut rename: HashMap<String, String> = HashMap::new();
    for members in groups.values_mut() {
        members.sort();
        let in_ports: Vec<&String> = members.iter().filter(|member| ports.contains(member.as_str())).collect();
        if in_ports.len() > 1 {
            bail!("wire resistors join the ports {:?}", in_ports);
        }
        let bases: HashSet<&str> = members.iter().map(|member| split_base(member).unwrap_or(member)).collect();
        let name = match (in_ports.first(), bases.len()) {
            (Some(port), _) => (*port).clone(),
            (None, 1) => bases.into_iter().next().unwrap_or_default().to_string(),
            (None, _) => members[0].clone(),
        };
        for member in members.iter() {
            rename.insert(member.clone(), name.clone());
        }
    }
    let elements = netlist
        .elements
        .iter()
        .filter(|element| !is_wire_resistor(element))
        .map(|element| {
            let mut element = element.clone();
            for node in &mut element.nodes {
                if let Some(name) = rename.get(node) {
                    *node = name.clone();
                }
            }
            element
        })
        .collect();
    Ok((FlatNetlist { name: netlist.name.clone(), ports: netlist.ports.clone(), elements }, shorted))
}

/// Parasitic capacitors removed, for a match against a schematic that has none.
pub fn without_capacitors(netlist: &FlatNetlist) -> FlatNetlist {
    FlatNetlist {
        name: netlist.name.clone(),
        ports: netlist.ports.clone(),
        elements: netlist.elements.iter().filter(|element| element.kind() != 'C').cloned().collect(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::flatten;

    const WIRED: &str = "\
.subckt pad A Y VDD VSS
X0 Y#t0 A#t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y#t1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
R0 Y Y#n0 12.5
R1 Y#n0 Y#t0 30
R2 Y#n0 Y#t1 7
R3 A A#t1 4
R4 Y VDD sky130_fd_pr__res_generic_m1 w=0.26 l=10m
C0 Y#n0 VSS 1f
.ends
";

    #[test]
    fn wire_resistors_short_to_their_net() {
        let netlist = flatten(WIRED, "pad").unwrap();
        let (shorted, count) = short_wire_resistors(&netlist).unwrap();
        assert_eq!(count, 4);
        let cards: Vec<String> = shorted.elements.iter().map(Element::card).collect();
        assert!(cards.contains(&"X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15".to_string()), "{:?}", cards);
        assert!(cards.contains(&"X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15".to_string()), "{:?}", cards);
        // the drawn resistor stays, and so does the capacitor on the joined net
        assert!(cards.contains(&"R4 Y VDD sky130_fd_pr__res_generic_m1 w=0.26 l=10m".to_string()));
        assert!(cards.contains(&"C0 Y VSS 1f".to_string()));
        assert_eq!(shorted.elements.len(), 4);
    }

    #[test]
    fn wire_resistors_name_the_net_without_a_port() {
        // no card names the base net itself, so it comes from the split names
        let text = WIRED.replace("R0 Y Y#n0 12.5", "R0 Y#n1 Y#n0 12.5").replace("R4 Y VDD", "R4 Y#n1 VDD");
        let (shorted, _) = short_wire_resistors(&flatten(&text, "pad").unwrap()).unwrap();
        assert!(shorted.elements.iter().any(|element| element.card() == "C0 Y VSS 1f"));
        // two nets joined by one resistor take the least name
        let joined = WIRED.replace("R3 A A#t1 4", "R3 A#t1 Q#n2 4").replace("X1 Y#t1 A VDD", "X1 Y#t1 Q#n2 VDD");
        let (shorted, _) = short_wire_resistors(&flatten(&joined, "pad").unwrap()).unwrap();
        assert!(shorted.elements.iter().any(|element| element.card().starts_with("X1 Y A#t1 VDD")));
    }

    #[test]
    fn bad_wire_resistors_fail() {
        let zero = WIRED.replace("R1 Y#n0 Y#t0 30", "R1 Y#n0 Y#t0 0");
        assert!(short_wire_resistors(&flatten(&zero, "pad").unwrap()).is_err());
        let garbled = WIRED.replace("R1 Y#n0 Y#t0 30", "R1 Y#n0 Y#t0 3x0");
        assert!(short_wire_resistors(&flatten(&garbled, "pad").unwrap()).is_err());
        let ports = WIRED.replace("R3 A A#t1 4", "R3 A VSS 4");
        assert!(short_wire_resistors(&flatten(&ports, "pad").unwrap()).is_err());
    }

    #[test]
    fn split_nodes_read_with_their_mark() {
        let magic = WIRED.replace('#', ".");
        let read = read_magic(&magic, "pad").unwrap().netlist;
        assert!(read.elements.iter().any(|element| element.card() == "R1 Y#n0 Y#t0 30"));
        // a parameter and a name whose suffix is not a split stay as written
        let other = ".subckt pad A Y VDD VSS\nX0 Y A.b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15\n.ends\n";
        assert!(read_magic(other, "pad").is_err());
        assert_eq!(rename_split_nodes("X0 a.n1 b w=1.5 c.t22 d.n"), "X0 a#n1 b w=1.5 c#t22 d.n");
    }

    #[test]
    fn drawn_resistors_are_not_wire_resistors() {
        let netlist = flatten(WIRED, "pad").unwrap();
        let drawn = netlist.elements.iter().find(|element| element.name.eq_ignore_ascii_case("R4")).unwrap();
        assert!(!is_wire_resistor(drawn));
        let wire = netlist.elements.iter().find(|element| element.name.eq_ignore_ascii_case("R0")).unwrap();
        assert!(is_wire_resistor(wire));
    }

    const LAYOUT: &str = "\
* NGSPICE file created from pad.ext - technology: sky130A

.subckt pad A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.15
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.15
X7 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.15
X2 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.15
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=2 l=0.15
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
R0 Y out_m1# sky130_fd_pr__res_generic_m1 w=0.26 l=10m
X5 Y Y sky130_fd_pr__res_generic_po w=0.33 l=4
X6 Y Y sky130_fd_pr__res_generic_po w=0.33 l=4
C0 Y A 0
C1 Y A 0.25f
C2 island# VSS 1.5f $ **FLOATING
C3 island# Y 0.5f
C4 stub# Y 0.1f
C5 tail# stub# 0.1f
C6 A VSS 2.0f
.ends
";

    fn layout() -> FlatNetlist {
        read_magic(LAYOUT, "pad").unwrap().netlist
    }

    fn find<'a>(netlist: &'a FlatNetlist, name: &str) -> &'a Element {
        netlist.elements.iter().find(|element| element.name == name).unwrap()
    }

    #[test]
    fn numbers_with_suffixes() {
        assert_eq!(spice_number("0.30746f").unwrap(), 0.30746e-15);
        assert_eq!(spice_number("10m").unwrap(), 0.01);
        assert_eq!(spice_number("2MEG").unwrap(), 2e6);
        assert_eq!(spice_number("1e-3").unwrap(), 1e-3);
        assert_eq!(spice_number("5.57").unwrap(), 5.57);
        assert!(spice_number("3x").is_err());
        assert!(spice_number("f").is_err());
        assert!(spice_number("").is_err());
    }

    #[test]
    fn reads_floating_marks_and_refuses_others() {
        let read = read_magic(LAYOUT, "pad").unwrap();
        assert_eq!(read.floating, 1);
        assert_eq!(read.netlist.elements.len(), 16);
        let other = LAYOUT.replace("$ **FLOATING", "$ **SOMETHING");
        assert!(read_magic(&other, "pad").is_err());
        let stray = LAYOUT.replace("C6 A VSS 2.0f", "L1 A VSS 1n");
        assert!(read_magic(&stray, "pad").is_err());
    }

    #[test]
    fn identical_fingers_merge() {
        let mut netlist = layout();
        let reductions = reduce(&mut netlist).unwrap();
        assert_eq!(reductions.merged_fingers, 1);
        let merged = find(&netlist, "X0");
        assert_eq!(merged.param("m"), Some("2"));
        assert_eq!(merged.param("ad"), Some("0.3"));
        assert_eq!(merged.param("ps"), Some("1.3"));
        assert!(!netlist.elements.iter().any(|element| element.name == "X1"));
        // other junctions, reversed orientation and another width stay apart
        for apart in ["X7", "X2", "X3"] {
            assert!(netlist.elements.iter().any(|element| element.name == apart), "{} was merged", apart);
        }
        // resistors are not fingers
        assert!(netlist.elements.iter().any(|element| element.name == "X6"));
    }

    #[test]
    fn existing_multipliers_add_up() {
        let text = LAYOUT
            .replace("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3", "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 m=3 ad=0.3");
        let mut netlist = read_magic(&text, "pad").unwrap().netlist;
        reduce(&mut netlist).unwrap();
        let merged = find(&netlist, "X0");
        assert_eq!(merged.param("m"), Some("4"));
        assert_eq!(merged.tail.iter().filter(|token| token.starts_with("m=")).count(), 1);
        assert_eq!(merged.param("ad"), Some("0.3"));
    }

    #[test]
    fn zero_and_dangling_capacitors_go_and_coupling_stays() {
        let mut netlist = layout();
        let reductions = reduce(&mut netlist).unwrap();
        assert_eq!(reductions.zero_capacitors, 1);
        // C5 hangs on tail#, and then C4 on stub#
        assert_eq!(reductions.dangling_capacitors, 2);
        for kept in ["C1", "C2", "C3", "C6", "R0"] {
            assert!(netlist.elements.iter().any(|element| element.name == kept), "{} was dropped", kept);
        }
        for dropped in ["C0", "C4", "C5"] {
            assert!(!netlist.elements.iter().any(|element| element.name == dropped), "{} was kept", dropped);
        }
    }

    #[test]
    fn a_capacitor_on_a_port_is_kept() {
        let text = LAYOUT.replace(".subckt pad A Y VDD VSS", ".subckt pad A Y VDD VSS tail#");
        let mut netlist = read_magic(&text, "pad").unwrap().netlist;
        let reductions = reduce(&mut netlist).unwrap();
        assert_eq!(reductions.dangling_capacitors, 0);
    }

    #[test]
    fn garbled_values_fail() {
        let text = LAYOUT.replace("C1 Y A 0.25f", "C1 Y A 0.25q");
        assert!(reduce(&mut read_magic(&text, "pad").unwrap().netlist).is_err());
        let text = LAYOUT.replace("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3", "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 m=two ad=0.3");
        assert!(reduce(&mut read_magic(&text, "pad").unwrap().netlist).is_err());
    }

    #[test]
    fn ports_take_the_kit_order() {
        let mut netlist = layout();
        let kit: Vec<String> = ["VSS", "VDD", "Y", "A"].iter().map(|s| s.to_string()).collect();
        reorder_ports(&mut netlist, &kit).unwrap();
        assert_eq!(netlist.ports, kit);
        let short: Vec<String> = ["VSS", "VDD", "Y"].iter().map(|s| s.to_string()).collect();
        assert!(reorder_ports(&mut layout(), &short).is_err());
        let other: Vec<String> = ["VSS", "VDD", "Y", "B"].iter().map(|s| s.to_string()).collect();
        assert!(reorder_ports(&mut layout(), &other).is_err());
    }

    #[test]
    fn pieces_join_their_supply() {
        let text = LAYOUT
            .replace("X4 Y A VDD VDD", "X4 Y A VDD_uq1 VDD")
            .replace(".subckt pad A Y VDD VSS", ".subckt pad A Y VDD VSS VDD_uq1");
        let mut netlist = read_magic(&text, "pad").unwrap().netlist;
        let joins = vec![Join { net: "VDD".into(), pieces: vec!["VDD_uq1".into()] }];
        join_pieces(&mut netlist, &joins).unwrap();
        assert_eq!(find(&netlist, "X4").nodes, ["Y", "A", "VDD", "VDD"]);
        assert_eq!(netlist.ports, ["A", "Y", "VDD", "VSS"]);
        let stale = vec![Join { net: "VDD".into(), pieces: vec!["VDD_uq2".into()] }];
        assert!(join_pieces(&mut layout(), &stale).is_err());
        let twice = vec![
            Join { net: "VDD".into(), pieces: vec!["VDD_uq1".into()] },
            Join { net: "VSS".into(), pieces: vec!["VDD_uq1".into()] },
        ];
        assert!(join_pieces(&mut read_magic(&text, "pad").unwrap().netlist, &twice).is_err());
    }
}
