use std::collections::BTreeSet;

use anyhow::bail;

use crate::ast::{Group, Item};

/// An arc as `FROM:TO:TYPE:WHEN`: related pin, pin, timing_type (absent is
/// combinational) and `when` (absent is empty). `*` matches anything.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub from: String,
    pub to: String,
    pub timing_type: String,
    pub when: String,
}

impl ArcSpec {
    pub fn parse(text: &str) -> anyhow::Result<ArcSpec> {
        let parts: Vec<&str> = text.splitn(4, ':').collect();
        let [from, to, timing_type, when] = parts.as_slice() else {
            bail!("--arc {}: expected FROM:TO:TYPE:WHEN (use * for any, and an empty WHEN for none)", text);
        };
        if from.is_empty() || to.is_empty() || timing_type.is_empty() {
            bail!("--arc {}: FROM, TO and TYPE must not be empty", text);
        }
        Ok(ArcSpec {
            from: from.to_string(),
            to: to.to_string(),
            timing_type: timing_type.to_string(),
            when: when.to_string(),
        })
    }

    fn field(wanted: &str, actual: &str) -> bool {
        wanted == "*" || wanted == actual
    }

    /// Conditions compare without blanks, so `!OE_N&DM[2]` matches `!OE_N & DM[2]`.
    fn condition(wanted: &str, actual: &str) -> bool {
        let squeeze = |text: &str| text.chars().filter(|c| !c.is_whitespace()).collect::<String>();
        wanted == "*" || squeeze(wanted) == squeeze(actual)
    }

    pub fn matches(&self, pin: &str, timing: &Group) -> bool {
        let related = timing.simple("related_pin").map(|value| value.text.as_str()).unwrap_or("");
        let timing_type =
            timing.simple("timing_type").map(|value| value.text.as_str()).unwrap_or("combinational");
        let when = timing.simple("when").map(|value| value.text.as_str()).unwrap_or("");
        (self.from == "*" || related.split_whitespace().any(|name| name == self.from))
            && ArcSpec::field(&self.to, pin)
            && ArcSpec::field(&self.timing_type, timing_type)
            && ArcSpec::condition(&self.when, when)
    }
}

#[derive(Clone, Debug, Default)]
pub struct SubsetRequest {
    pub cells: Vec<String>,
    pub pins: Vec<String>,
    pub arcs: Vec<ArcSpec>,
}

// PIN REFERENCES

const PIN_GROUPS: &[&str] = &["pin", "bus", "bundle"];

// Attributes whose text names other pins of the cell
const REFERENCES: &[&str] = &[
    "function",
    "three_state",
    "x_function",
    "related_pin",
    "related_bus_pins",
    "related_output_pin",
    "when",
    "sdf_cond",
    "members",
    "next_state",
    "clocked_on",
    "enable",
    "data_in",
    "clear",
    "preset",
];

/// Words of an expression or pin list, with bus bits reduced to the bus name too.
fn names_in(text: &str) -> Vec<String> {
    let mut names = Vec::new();
    for word in text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']')) {
        if word.is_empty() {
            continue;
        }
        names.push(word.to_string());
        if let Some(bus) = word.split('[').next() {
            names.push(bus.to_string());
        }
    }
    names
}

fn references(group: &Group, into: &mut BTreeSet<String>) {
    for item in &group.items {
        match item {
            Item::Simple(simple) if REFERENCES.contains(&simple.name.as_str()) => {
                into.extend(names_in(&simple.value.text));
            }
            Item::Complex(complex) if REFERENCES.contains(&complex.name.as_str()) => {
                for value in &complex.values {
                    into.extend(names_in(&value.text));
                }
            }
            Item::Group(child) => references(child, into),
            _ => {}
        }
    }
}

fn pin_name(group: &Group) -> Option<&str> {
    PIN_GROUPS.contains(&group.kind.as_str()).then(|| group.name()).flatten()
}

// SUBSET

/// Keeps the named cells; within them the named pins (with the pins they
/// refer to, kept without timing); within those the named arcs.
pub fn subset(library: &Group, request: &SubsetRequest) -> anyhow::Result<Group> {
    if request.cells.is_empty() {
        bail!("subset needs at least one --cell");
    }
    for cell in &request.cells {
        if library.group("cell", cell).is_none() {
            bail!("cell {} is not in library {}", cell, library.name().unwrap_or(""));
        }
    }
    let mut result = library.clone();
    result.items.retain(|item| match item {
        Item::Group(group) if group.kind == "cell" => {
            group.name().is_some_and(|name| request.cells.iter().any(|cell| cell == name))
        }
        _ => true,
    });

    // arcs first, so that a dropped arc keeps no pin through its condition
    let mut pins_seen = BTreeSet::new();
    for item in result.items.iter_mut() {
        let Item::Group(cell) = item else { continue };
        if cell.kind != "cell" {
            continue;
        }
        if !request.arcs.is_empty() {
            keep_arcs(cell, &request.arcs, &mut vec![false; request.arcs.len()]);
        }
        if !request.pins.is_empty() {
            let name = cell.name().unwrap_or("").to_string();
            if !request.pins.iter().any(|pin| has_pin(cell, pin)) {
                bail!("cell {} has none of the pins {}", name, request.pins.join(", "));
            }
            keep_pins(cell, &request.pins, &mut pins_seen);
        }
    }
    for pin in &request.pins {
        if !pins_seen.contains(pin) {
            bail!("pin {} is in none of the cells {}", pin, request.cells.join(", "));
        }
    }

    // every arc asked for must still be there
    let mut arcs_seen = vec![false; request.arcs.len()];
    for cell in result.groups("cell") {
        let mut copy = cell.clone();
        keep_arcs(&mut copy, &request.arcs, &mut arcs_seen);
    }
    for (spec, seen) in request.arcs.iter().zip(&arcs_seen) {
        if !seen {
            bail!(
                "arc {}:{}:{}:{} matches no timing group in the kept pins",
                spec.from,
                spec.to,
                spec.timing_type,
                spec.when
            );
        }
    }
    Ok(result)
}

fn has_pin(cell: &Group, pin: &str) -> bool {
    cell.all_groups().any(|group| !named(group, &[pin.to_string()]).is_empty())
}

fn strip_timing(group: &mut Group) {
    group.items.retain(|item| !matches!(item, Item::Group(child) if child.kind == "timing" || child.kind == "internal_power"));
    for item in group.items.iter_mut() {
        if let Item::Group(child) = item {
            if child.kind == "pin" {
                strip_timing(child);
            }
        }
    }
}

/// A pin or bus is named when its own name or one of its bits is.
fn named(group: &Group, wanted: &[String]) -> Vec<String> {
    let mut hits = Vec::new();
    if let Some(name) = pin_name(group) {
        if wanted.iter().any(|pin| pin == name) {
            hits.push(name.to_string());
        }
    }
    for child in group.all_groups() {
        if let Some(name) = pin_name(child) {
            if wanted.iter().any(|pin| pin == name) {
                hits.push(name.to_string());
            }
        }
    }
    hits
}

fn keep_pins(cell: &mut Group, wanted: &[String], seen: &mut BTreeSet<String>) {
    // kept set: the named pins, then whatever their functions, conditions and related pins name
    let mut kept: BTreeSet<String> = BTreeSet::new();
    for group in cell.all_groups() {
        for hit in named(group, wanted) {
            seen.insert(hit);
            if let Some(name) = pin_name(group) {
                kept.insert(name.to_string());
            }
        }
    }
    let mut support: BTreeSet<String> = BTreeSet::new();
    loop {
        let mut found = BTreeSet::new();
        for group in cell.all_groups() {
            let Some(name) = pin_name(group) else { continue };
            if kept.contains(name) {
                references(group, &mut found);
            } else if support.contains(name) {
                let mut declaration = group.clone();
                strip_timing(&mut declaration);
                references(&declaration, &mut found);
            }
        }
        let before = support.len();
        for group in cell.all_groups() {
            if let Some(name) = pin_name(group) {
                let bits = group.all_groups().filter_map(pin_name).any(|bit| found.contains(bit));
                if (found.contains(name) || bits) && !kept.contains(name) {
                    support.insert(name.to_string());
                }
            }
        }
        if support.len() == before {
            break;
        }
    }

    // cell-level groups that name a dropped pin go with it
    let all_pins: BTreeSet<String> = cell.all_groups().filter_map(pin_name).map(str::to_string).collect();
    cell.items.retain(|item| match item {
        Item::Group(group) => match pin_name(group) {
            Some(name) => kept.contains(name) || support.contains(name),
            None => {
                let mut names = BTreeSet::new();
                references(group, &mut names);
                names.iter().all(|name| !all_pins.contains(name) || kept.contains(name) || support.contains(name))
            }
        },
        _ => true,
    });
    for item in cell.items.iter_mut() {
        if let Item::Group(group) = item {
            if pin_name(group).is_some_and(|name| support.contains(name)) {
                strip_timing(group);
            }
        }
    }
}

fn keep_arcs(group: &mut Group, specs: &[ArcSpec], seen: &mut [bool]) {
    let pin = pin_name(group).map(str::to_string);
    group.items.retain(|item| match (item, &pin) {
        (Item::Group(timing), Some(pin)) if timing.kind == "timing" => {
            let mut keep = false;
            for (index, spec) in specs.iter().enumerate() {
                if spec.matches(pin, timing) {
                    seen[index] = true;
                    keep = true;
                }
            }
            keep
        }
        _ => true,
    });
    for item in group.items.iter_mut() {
        if let Item::Group(child) = item {
            if PIN_GROUPS.contains(&child.kind.as_str()) {
                keep_arcs(child, specs, seen);
            }
        }
    }
}
