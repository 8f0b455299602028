use std::collections::{BTreeMap, HashMap, HashSet};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

pub const GPIOV2: &str = "sky130_fd_io__top_gpiov2";
pub const LEAF_PREFIX: &str = "sky130_fd_pr__";
pub const SEPARATOR: char = '.';

const ESD_MODEL: &str = "sky130_fd_pr__esd_nfet_g5v0d10v5";
const ESD_REPLACEMENT: &str = "sky130_fd_pr__nfet_g5v0d10v5";
pub const ESD_SMALL_WIDTH: f64 = 5.4;
const ESD_SMALL_COUNT: usize = 2;

// NETLIST MODEL

/// One element card. `tail` holds every token after the nodes exactly as
/// written (for an X card the target first, then its parameters).
#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub name: String,
    pub nodes: Vec<String>,
    pub tail: Vec<String>,
}

impl Element {
    pub fn kind(&self) -> char {
        self.name
            .chars()
            .next()
            .map(|c| c.to_ascii_uppercase())
            .unwrap_or('?')
    }

    /// Subcircuit or model named by the card, if any.
    pub fn model(&self) -> Option<&str> {
        match self.kind() {
            'X' | 'M' | 'D' | 'J' | 'Z' => self.tail.first().map(String::as_str),
            _ => self
                .tail
                .iter()
                .find(|token| {
                    !token.contains('=')
                        && token
                            .chars()
                            .next()
                            .is_some_and(|c| c.is_ascii_alphabetic())
                })
                .map(String::as_str),
        }
    }

    /// Key used for device counts: the model, or the card letter for a bare value.
    pub fn count_key(&self) -> String {
        match self.model() {
            Some(model) => model.to_string(),
            None => self.kind().to_string(),
        }
    }

    /// Value of a `name=value` parameter, matched case-insensitively.
    pub fn param(&self, key: &str) -> Option<&str> {
        self.tail.iter().find_map(|token| {
            let (name, value) = token.split_once('=')?;
            name.eq_ignore_ascii_case(key).then_some(value)
        })
    }

    pub fn params(&self) -> impl Iterator<Item = &String> {
        self.tail.iter().filter(|token| token.contains('='))
    }

    pub fn card(&self) -> String {
        let mut line = self.name.clone();
        for token in self.nodes.iter().chain(&self.tail) {
            line.push(' ');
            line.push_str(token);
        }
        line
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

#[derive(Debug, Clone, Default)]
pub struct Library {
    pub subckts: Vec<Subckt>,
    index: HashMap<String, usize>,
}

impl Library {
    pub fn get(&self, name: &str) -> Option<&Subckt> {
        self.index
            .get(&name.to_ascii_lowercase())
            .map(|&position| &self.subckts[position])
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct FlatNetlist {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

impl FlatNetlist {
    pub fn device_counts(&self) -> BTreeMap<String, usize> {
        let mut counts = BTreeMap::new();
        for element in &self.elements {
            *counts.entry(element.count_key()).or_insert(0) += 1;
        }
        counts
    }

    pub fn to_spice(&self) -> String {
        let mut text = String::new();
        let mut line = format!(".SUBCKT {}", self.name);
        for port in &self.ports {
            if line.len() + port.len() + 1 > 100 {
                text.push_str(&line);
                text.push('\n');
                line = "+".to_string();
            }
            line.push(' ');
            line.push_str(port);
        }
        text.push_str(&line);
        text.push('\n');
        for element in &self.elements {
            text.push_str(&element.card());
            text.push('\n');
        }
        text.push_str(&format!(".ENDS {}\n", self.name));
        text
    }
}

// PARSING

/// Joins `+` continuations and drops `*` comment lines. Each logical line
/// carries the number of the physical line it started on.
fn logical_lines(text: &str) -> Result<Vec<(usize, String)>> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (offset, raw) in text.lines().enumerate() {
        let number = offset + 1;
        let line = raw.trim_end_matches('\r');
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some(last) = lines.last_mut() else {
                bail!("line {number}: continuation with no card before it");
            };
            last.1.push(' ');
            last.1.push_str(rest);
        } else {
            lines.push((number, trimmed.to_string()));
        }
    }
    Ok(lines)
}

fn node_count(kind: char) -> Option<usize> {
    match kind {
        'R' | 'C' | 'L' | 'D' | 'V' | 'I' => Some(2),
        'J' | 'Z' => Some(3),
        'M' => Some(4),
        _ => None,
    }
}

fn check_name(number: usize, token: &str) -> Result<()> {
    if token.contains(SEPARATOR) {
        bail!("line {number}: name '{token}' contains the path separator '{SEPARATOR}'");
    }
    Ok(())
}

fn parse_element(number: usize, tokens: &[&str]) -> Result<Element> {
    let name = tokens[0];
    check_name(number, name)?;
    let kind = name.chars().next().unwrap_or('?').to_ascii_uppercase();
    let rest = &tokens[1..];
    if rest
        .iter()
        .any(|token| token.starts_with('=') || token.ends_with('='))
    {
        bail!("line {number}: spaces around '=' in {name} are not supported");
    }

    let split = if kind == 'X' {
        let positional = rest.iter().take_while(|token| !token.contains('=')).count();
        if positional < 1 {
            bail!("line {number}: instance {name} names no subcircuit");
        }
        if rest[positional..].iter().any(|token| !token.contains('=')) {
            bail!("line {number}: instance {name} has a positional token after its parameters");
        }
        positional - 1
    } else {
        let Some(count) = node_count(kind) else {
            bail!("line {number}: element {name} is of a kind the flattener does not handle");
        };
        if rest.len() < count + 1 {
            bail!("line {number}: element {name} has too few fields");
        }
        count
    };

    for node in &rest[..split] {
        check_name(number, node)?;
    }
    Ok(Element {
        name: name.to_string(),
        nodes: rest[..split].iter().map(|s| s.to_string()).collect(),
        tail: rest[split..].iter().map(|s| s.to_string()).collect(),
    })
}

pub fn parse(text: &str) -> Result<Library> {
    let mut library = Library::default();
    let mut current: Option<(usize, Subckt, HashSet<String>)> = None;

    for (number, line) in logical_lines(text)? {
        if line.contains('$') || line.contains(';') {
            bail!("line {number}: inline comments are not supported");
        }
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let head = tokens[0].to_ascii_lowercase();

        if head == ".subckt" {
            if let Some((start, open, _)) = &current {
                bail!(
                    "line {number}: .SUBCKT inside {} (opened on line {start})",
                    open.name
                );
            }
            let Some(name) = tokens.get(1) else {
                bail!("line {number}: .SUBCKT without a name");
            };
            let ports = &tokens[2..];
            if ports
                .iter()
                .any(|port| port.contains('=') || port.eq_ignore_ascii_case("params:"))
            {
                bail!("line {number}: subcircuit {name} declares parameters, which the flattener does not support");
            }
            let mut seen = HashSet::new();
            for port in ports {
                check_name(number, port)?;
                if !seen.insert(port.to_ascii_lowercase()) {
                    bail!("line {number}: subcircuit {name} lists port {port} twice");
                }
            }
            if library.index.contains_key(&name.to_ascii_lowercase()) {
                bail!("line {number}: subcircuit {name} is defined twice");
            }
            let subckt = Subckt {
                name: name.to_string(),
                ports: ports.iter().map(|s| s.to_string()).collect(),
                elements: Vec::new(),
            };
            current = Some((number, subckt, HashSet::new()));
        } else if head == ".ends" {
            let Some((_, subckt, _)) = current.take() else {
                bail!("line {number}: .ENDS with no open subcircuit");
            };
            if let Some(name) = tokens.get(1) {
                if !name.eq_ignore_ascii_case(&subckt.name) {
                    bail!(
                        "line {number}: .ENDS {name} closes subcircuit {}",
                        subckt.name
                    );
                }
            }
            library
                .index
                .insert(subckt.name.to_ascii_lowercase(), library.subckts.len());
            library.subckts.push(subckt);
        } else if head.starts_with('.') {
            bail!("line {number}: control card {} is not supported", tokens[0]);
        } else {
            let Some((_, subckt, names)) = current.as_mut() else {
                bail!(
                    "line {number}: element {} outside any subcircuit",
                    tokens[0]
                );
            };
            let element = parse_element(number, &tokens)?;
            if !names.insert(element.name.to_ascii_lowercase()) {
                bail!(
                    "line {number}: element {} appears twice in {}",
                    element.name,
                    subckt.name
                );
            }
            subckt.elements.push(element);
        }
    }

    if let Some((start, subckt, _)) = current {
        bail!(
            "subcircuit {} opened on line {start} has no .ENDS",
            subckt.name
        );
    }
    Ok(library)
}

// FLATTENING

fn is_ground(node: &str) -> bool {
    node == "0" || node.eq_ignore_ascii_case("gnd")
}

fn join_path(path: &[String], last: &str) -> String {
    let mut joined = String::new();
    for part in path {
        joined.push_str(part);
        joined.push(SEPARATOR);
    }
    joined.push_str(last);
    joined
}

struct Flattener<'a> {
    library: &'a Library,
    elements: Vec<Element>,
    stack: Vec<String>,
}

impl Flattener<'_> {
    fn expand(
        &mut self,
        subckt: &Subckt,
        path: &[String],
        ports: &HashMap<String, String>,
    ) -> Result<()> {
        let key = subckt.name.to_ascii_lowercase();
        if self.stack.contains(&key) {
            bail!("subcircuit {} instantiates itself", subckt.name);
        }
        self.stack.push(key);

        let mut nets: HashMap<String, String> = ports.clone();
        for element in &subckt.elements {
            let nodes: Vec<String> = element
                .nodes
                .iter()
                .map(|node| {
                    if is_ground(node) {
                        return node.clone();
                    }
                    nets.entry(node.to_ascii_lowercase())
                        .or_insert_with(|| join_path(path, node))
                        .clone()
                })
                .collect();
            let location = join_path(path, &element.name);

            if element.kind() == 'X' {
                let Some(target) = element.model() else {
                    bail!("instance {location} names no subcircuit");
                };
                if let Some(child) = self.library.get(target) {
                    if let Some(param) = element.params().next() {
                        bail!(
                            "instance {location} passes parameter {param} to subcircuit {}; subcircuit parameters are not supported",
                            child.name
                        );
                    }
                    if nodes.len() != child.ports.len() {
                        bail!(
                            "instance {location} connects {} nodes to subcircuit {}, which has {} ports",
                            nodes.len(),
                            child.name,
                            child.ports.len()
                        );
                    }
                    let child_ports = child
                        .ports
                        .iter()
                        .map(|port| port.to_ascii_lowercase())
                        .zip(nodes)
                        .collect();
                    let mut child_path = path.to_vec();
                    child_path.push(element.name.clone());
                    self.expand(child, &child_path, &child_ports)?;
                    continue;
                }
                if !target.to_ascii_lowercase().starts_with(LEAF_PREFIX) {
                    bail!(
                        "instance {location} calls {target}, which is neither defined in the netlist nor a {LEAF_PREFIX} device"
                    );
                }
            }

            let first = location.chars().next().map(|c| c.to_ascii_uppercase());
            let name = if first == Some(element.kind()) {
                location
            } else {
                format!("{}{SEPARATOR}{location}", element.kind())
            };
            self.elements.push(Element {
                name,
                nodes,
                tail: element.tail.clone(),
            });
        }

        self.stack.pop();
        Ok(())
    }
}

pub fn flatten(text: &str, top: &str) -> Result<FlatNetlist> {
    let library = parse(text)?;
    flatten_library(&library, top)
}

pub fn flatten_library(library: &Library, top: &str) -> Result<FlatNetlist> {
    let subckt = library
        .get(top)
        .ok_or_else(|| anyhow!("subcircuit {top} is not defined in the netlist"))?;
    let ports: HashMap<String, String> = subckt
        .ports
        .iter()
        .map(|port| (port.to_ascii_lowercase(), port.clone()))
        .collect();

    let mut flattener = Flattener {
        library,
        elements: Vec::new(),
        stack: Vec::new(),
    };
    flattener.expand(subckt, &[], &ports)?;

    let mut names = HashSet::new();
    for element in &flattener.elements {
        if !names.insert(element.name.to_ascii_lowercase()) {
            bail!("flat name {} is not unique", element.name);
        }
    }
    Ok(FlatNetlist {
        name: subckt.name.clone(),
        ports: subckt.ports.clone(),
        elements: flattener.elements,
    })
}

// GPIOV2 PREPARATION

#[derive(Debug, Clone)]
pub struct Prepared {
    pub text: String,
    pub substitutions: Vec<String>,
    /// Leaf count per model in `text`, after the substitution.
    pub device_counts: BTreeMap<String, usize>,
}

fn kit_label(kit_spice: &Path) -> Result<String> {
    let root = std::env::var_os("PDK_ROOT").ok_or_else(|| anyhow!("PDK_ROOT is not set"))?;
    let relative = kit_spice.strip_prefix(&root).map_err(|_| {
        anyhow!(
            "kit file {} is not under $PDK_ROOT ({})",
            kit_spice.display(),
            Path::new(&root).display()
        )
    })?;
    Ok(format!("$PDK_ROOT/{}", relative.display()))
}

/// Maps the two small ESD clamps, drawn at `width`, to the plain device of the same size.
pub fn map_small_esd(elements: &mut [Element], width: f64) -> Result<Vec<String>> {
    let mut substitutions = Vec::new();
    for element in elements.iter_mut() {
        if element.kind() != 'X' || !element.tail[0].eq_ignore_ascii_case(ESD_MODEL) {
            continue;
        }
        let drawn = element
            .param("w")
            .ok_or_else(|| anyhow!("{} has no w parameter", element.name))?;
        let drawn: f64 = drawn.parse().map_err(|_| {
            anyhow!(
                "{} has w={drawn}, which is not a plain number",
                element.name
            )
        })?;
        if (drawn - width).abs() < 1e-9 {
            element.tail[0] = ESD_REPLACEMENT.to_string();
            substitutions.push(element.name.clone());
        }
    }
    if substitutions.len() != ESD_SMALL_COUNT {
        bail!(
            "expected {ESD_SMALL_COUNT} {ESD_MODEL} instances at w={width} in {GPIOV2}, found {}: {:?}",
            substitutions.len(),
            substitutions
        );
    }
    Ok(substitutions)
}

/// Header lines that list the ESD mapping.
pub fn esd_note(substitutions: &[String], width: f64) -> String {
    let mut note = format!(
        "* {ESD_MODEL} instances mapped to {ESD_REPLACEMENT} with the same parameters:\n"
    );
    for name in substitutions {
        note.push_str(&format!("*   {name}\n"));
    }
    note.push_str(&format!(
        "* ngspice stops on them with \"could not find a valid modelname\" because w = {width} um lies\n\
         * below the smallest bin of the ESD model (17.5 um). Each is a gate-grounded clamp that is off\n\
         * in every characterised mode.\n"
    ));
    note
}

pub fn prepare_gpiov2(kit_spice: &Path) -> Result<Prepared> {
    let label = kit_label(kit_spice)?;
    let text = std::fs::read_to_string(kit_spice)
        .with_context(|| format!("reading kit netlist {}", kit_spice.display()))?;
    prepare_gpiov2_text(&text, &label)
}

/// As `prepare_gpiov2`, for netlist text already read; `label` names its
/// source in the header.
pub fn prepare_gpiov2_text(text: &str, label: &str) -> Result<Prepared> {
    let mut flat =
        flatten(text, GPIOV2).with_context(|| format!("flattening {GPIOV2} from {label}"))?;

    let substitutions = map_small_esd(&mut flat.elements, ESD_SMALL_WIDTH)?;
    let mut header = format!("* {GPIOV2} flattened by ark-derate from {label}\n*\n");
    header.push_str(&esd_note(&substitutions, ESD_SMALL_WIDTH));
    header.push('\n');

    Ok(Prepared {
        text: header + &flat.to_spice(),
        substitutions,
        device_counts: flat.device_counts(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELLS: &str = "\
* header comment
.subckt top A B VDD VSS
Xinv A mid VDD VSS Inv
xINV2 MID b vdd vss inv
Rtie mid VSS sky130_fd_pr__res_generic_m1 W=1 L=1
Xdiode VSS VDD sky130_fd_io__condiode
.ends top

.SUBCKT inv IN OUT vpwr vgnd
*.PININFO IN:I OUT:O
XP out in VPWR vpwr sky130_fd_pr__pfet_01v8
+ w=1.0 l=0.15
* comment between card and continuation
+ mult=1
XN out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Rload out vgnd 10k
.ENDS inv

.SUBCKT sky130_fd_io__condiode NEG POS
.ENDS
";

    fn names(flat: &FlatNetlist) -> Vec<String> {
        flat.elements
            .iter()
            .map(|element| element.name.clone())
            .collect()
    }

    #[test]
    fn parses_cards_and_continuations() {
        let library = parse(CELLS).unwrap();
        assert_eq!(library.subckts.len(), 3);
        let inv = library.get("INV").unwrap();
        assert_eq!(inv.ports, ["IN", "OUT", "vpwr", "vgnd"]);
        assert_eq!(inv.elements[0].nodes, ["out", "in", "VPWR", "vpwr"]);
        assert_eq!(
            inv.elements[0].tail,
            ["sky130_fd_pr__pfet_01v8", "w=1.0", "l=0.15", "mult=1"]
        );
        assert_eq!(inv.elements[2].nodes, ["out", "vgnd"]);
        assert_eq!(inv.elements[2].tail, ["10k"]);
        assert_eq!(inv.elements[2].model(), None);
        assert_eq!(inv.elements[2].count_key(), "R");
    }

    #[test]
    fn flattens_with_paths_and_case_insensitive_names() {
        let flat = flatten(CELLS, "TOP").unwrap();
        assert_eq!(flat.name, "top");
        assert_eq!(flat.ports, ["A", "B", "VDD", "VSS"]);
        assert_eq!(
            names(&flat),
            [
                "Xinv.XP",
                "Xinv.XN",
                "R.Xinv.Rload",
                "xINV2.XP",
                "xINV2.XN",
                "R.xINV2.Rload",
                "Rtie"
            ]
        );
        let cards: Vec<String> = flat.elements.iter().map(Element::card).collect();
        assert_eq!(
            cards,
            [
                "Xinv.XP mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 mult=1",
                "Xinv.XN mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
                "R.Xinv.Rload mid VSS 10k",
                "xINV2.XP B mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 mult=1",
                "xINV2.XN B mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
                "R.xINV2.Rload B VSS 10k",
                "Rtie mid VSS sky130_fd_pr__res_generic_m1 W=1 L=1",
            ]
        );
        let counts = flat.device_counts();
        assert_eq!(counts["sky130_fd_pr__pfet_01v8"], 2);
        assert_eq!(counts["sky130_fd_pr__nfet_01v8"], 2);
        assert_eq!(counts["sky130_fd_pr__res_generic_m1"], 1);
        assert_eq!(counts["R"], 2);
        assert_eq!(counts.len(), 4);
    }

    #[test]
    fn internal_nets_take_the_path() {
        let text = "\
.SUBCKT top a
Xone a cell
Xtwo a cell
.ENDS
.SUBCKT cell p
Rone p Inner 1k
Rtwo INNER 0 1k
.ENDS
";
        let flat = flatten(text, "top").unwrap();
        let cards: Vec<String> = flat.elements.iter().map(Element::card).collect();
        assert_eq!(
            cards,
            [
                "R.Xone.Rone a Xone.Inner 1k",
                "R.Xone.Rtwo Xone.Inner 0 1k",
                "R.Xtwo.Rone a Xtwo.Inner 1k",
                "R.Xtwo.Rtwo Xtwo.Inner 0 1k",
            ]
        );
    }

    #[test]
    fn writes_one_subckt() {
        let text = ".SUBCKT top a b\nXone a b cell\n.ENDS\n.SUBCKT cell p q\nR1 p mid 1k\nC1 mid q 1p\n.ENDS\n";
        let written = flatten(text, "top").unwrap().to_spice();
        assert_eq!(
            written,
            ".SUBCKT top a b\nR.Xone.R1 a Xone.mid 1k\nC.Xone.C1 Xone.mid b 1p\n.ENDS top\n"
        );
    }

    #[test]
    fn long_port_lists_wrap() {
        let ports: Vec<String> = (0..40)
            .map(|index| format!("port_number_{index}"))
            .collect();
        let text = format!(
            ".SUBCKT wide {}\nR1 port_number_0 port_number_39 1\n.ENDS\n",
            ports.join(" ")
        );
        let flat = flatten(&text, "wide").unwrap();
        let written = flat.to_spice();
        assert!(written.lines().all(|line| line.len() <= 100), "{written}");
        assert_eq!(parse(&written).unwrap().get("wide").unwrap().ports, ports);
    }

    #[test]
    fn missing_target_fails() {
        let text = ".SUBCKT top a b\nXone a b mystery_cell\n.ENDS\n";
        let error = flatten(text, "top").unwrap_err().to_string();
        assert!(
            error.contains("Xone") && error.contains("mystery_cell"),
            "{error}"
        );
    }

    #[test]
    fn missing_top_fails() {
        let error = flatten(CELLS, "nokit").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }

    #[test]
    fn subckt_parameters_are_refused() {
        let call = ".SUBCKT top a\nXone a cell w=2\n.ENDS\n.SUBCKT cell p\nR1 p 0 1k\n.ENDS\n";
        let error = flatten(call, "top").unwrap_err().to_string();
        assert!(
            error.contains("w=2") && error.contains("not supported"),
            "{error}"
        );

        let declared = ".SUBCKT cell p w=1\nR1 p 0 1k\n.ENDS\n";
        assert!(parse(declared)
            .unwrap_err()
            .to_string()
            .contains("parameters"));
        let keyword = ".SUBCKT cell p PARAMS: w=1\nR1 p 0 1k\n.ENDS\n";
        assert!(parse(keyword)
            .unwrap_err()
            .to_string()
            .contains("parameters"));
    }

    #[test]
    fn port_count_mismatch_fails() {
        let text = ".SUBCKT top a b\nXone a b cell\n.ENDS\n.SUBCKT cell p\nR1 p 0 1k\n.ENDS\n";
        let error = flatten(text, "top").unwrap_err().to_string();
        assert!(
            error.contains("2 nodes") && error.contains("1 ports"),
            "{error}"
        );
    }

    #[test]
    fn recursion_fails() {
        let text = ".SUBCKT top a\nXone a loop\n.ENDS\n.SUBCKT loop p\nXagain p LOOP\n.ENDS\n";
        assert!(flatten(text, "top")
            .unwrap_err()
            .to_string()
            .contains("itself"));
    }

    #[test]
    fn garbled_netlists_fail() {
        let cases = [
            ("+ w=1\n.SUBCKT a p\n.ENDS\n", "continuation"),
            (".SUBCKT a p\nR1 p 0 1k\n", "no .ENDS"),
            (".ENDS\n", "no open"),
            (".SUBCKT a p\n.SUBCKT b q\n.ENDS\n.ENDS\n", "inside"),
            (".SUBCKT a p\n.ENDS b\n", "closes"),
            (".SUBCKT a p\n.ENDS\n.subckt A q\n.ends\n", "twice"),
            (".SUBCKT a p p\n.ENDS\n", "twice"),
            (".SUBCKT a p\nR1 p 0 1k\nr1 p 0 2k\n.ENDS\n", "twice"),
            ("R1 p 0 1k\n", "outside"),
            (".SUBCKT a p\n.param w=1\n.ENDS\n", "not supported"),
            (".SUBCKT a p\nQ1 p p 0 npn\n.ENDS\n", "does not handle"),
            (".SUBCKT a p\nR1 p 0\n.ENDS\n", "too few"),
            (".SUBCKT a p\nM1 p p 0 0\n.ENDS\n", "too few"),
            (".SUBCKT a p\nX1 w=1\n.ENDS\n", "names no subcircuit"),
            (".SUBCKT a p\nX1 p cell w=1 extra\n.ENDS\n", "positional"),
            (".SUBCKT a p\nX1 p cell w = 1\n.ENDS\n", "spaces"),
            (".SUBCKT a p\nR1 p 0 1k $ note\n.ENDS\n", "inline"),
            (".SUBCKT a p\nR1 p x.y 1k\n.ENDS\n", "separator"),
        ];
        for (text, expected) in cases {
            let error = parse(text).unwrap_err().to_string();
            assert!(error.contains(expected), "{text:?} gave {error}");
        }
    }

    const SMALL_GPIO: &str = "\
.SUBCKT sky130_fd_io__top_gpiov2 PAD VDDIO VSSD
Xclamp_a PAD VSSD clamp
Xclamp_b PAD VSSD clamp
Xbig PAD VSSD VSSD VSSD sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55
.ENDS
.SUBCKT clamp in vgnd
XI1 in vgnd vgnd vgnd sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.40 l=0.6 mult=1
.ENDS
";

    #[test]
    fn prepares_exactly_two_small_clamps() {
        let prepared = prepare_gpiov2_text(SMALL_GPIO, "small test netlist").unwrap();
        assert_eq!(prepared.substitutions, ["Xclamp_a.XI1", "Xclamp_b.XI1"]);
        assert!(prepared.text.contains(
            "\nXclamp_a.XI1 PAD VSSD VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.40 l=0.6 mult=1\n"
        ));
        assert!(prepared.text.contains(
            "\nXbig PAD VSSD VSSD VSSD sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55\n"
        ));
        assert_eq!(prepared.device_counts["sky130_fd_pr__nfet_g5v0d10v5"], 2);
        assert_eq!(
            prepared.device_counts["sky130_fd_pr__esd_nfet_g5v0d10v5"],
            1
        );
        assert!(prepared.text.starts_with(
            "* sky130_fd_io__top_gpiov2 flattened by ark-derate from small test netlist\n"
        ));
        assert!(prepared
            .text
            .contains("*   Xclamp_a.XI1\n*   Xclamp_b.XI1\n"));
    }

    #[test]
    fn other_clamp_counts_fail() {
        let one = SMALL_GPIO.replace("Xclamp_b PAD VSSD clamp\n", "");
        let error = prepare_gpiov2_text(&one, "one").unwrap_err().to_string();
        assert!(error.contains("found 1"), "{error}");

        let three = SMALL_GPIO.replace(
            "Xclamp_b PAD VSSD clamp\n",
            "Xclamp_b PAD VSSD clamp\nXclamp_c PAD VSSD clamp\n",
        );
        let error = prepare_gpiov2_text(&three, "three")
            .unwrap_err()
            .to_string();
        assert!(error.contains("found 3"), "{error}");

        let none = SMALL_GPIO.replace("w=5.40", "w=5.41");
        let error = prepare_gpiov2_text(&none, "none").unwrap_err().to_string();
        assert!(error.contains("found 0"), "{error}");
    }

    #[test]
    fn garbled_clamp_width_fails() {
        let text = SMALL_GPIO.replace("w=5.40", "w=5.4u");
        let error = prepare_gpiov2_text(&text, "garbled")
            .unwrap_err()
            .to_string();
        assert!(error.contains("w=5.4u"), "{error}");
        let text = SMALL_GPIO.replace(" w=5.40", "");
        let error = prepare_gpiov2_text(&text, "no width")
            .unwrap_err()
            .to_string();
        assert!(error.contains("no w parameter"), "{error}");
    }

    #[test]
    fn kit_outside_pdk_root_fails() {
        let error = prepare_gpiov2(Path::new("/nokit/sky130_fd_io.spice"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("PDK_ROOT"), "{error}");
    }
}
