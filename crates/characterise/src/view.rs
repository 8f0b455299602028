use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use liberty::ast::{Group, Item, Value};
use liberty::table::{table_to_group, Table};

use crate::config::{parse_when, Modes};
use crate::flow::NodeTables;

/// Library attributes that describe the kit's own simulator runs, not ours, and the kit's
/// default operating conditions, whose group the view does not hold.
const DROPPED_LIBRARY_ATTRIBUTES: [&str; 8] = [
    "default_operating_conditions",
    "date",
    "revision",
    "simulator",
    "def_sim_opt",
    "driver_model",
    "clk_width",
    "default_fanout_load",
];

/// Pin attributes taken from the kit: the pin's shape, no figure. Every other kit pin attribute
/// (capacitances, limits, min_pulse_width and the like) is a kit number and is left out.
const KEPT_PIN_ATTRIBUTES: [&str; 8] = [
    "direction",
    "related_power_pin",
    "related_ground_pin",
    "always_on",
    "function",
    "three_state",
    "is_pad",
    "signal_voltage_type",
];

pub const TEMPLATE_NAME: &str = "ark_delay_template";

fn kept_library_item(item: &Item) -> bool {
    match item {
        Item::Simple(simple) => !DROPPED_LIBRARY_ATTRIBUTES.contains(&simple.name.as_str())
            && !simple.name.starts_with("nom_"),
        Item::Complex(complex) => match complex.name.as_str() {
            "voltage_map" => false,
            "define" => {
                let defined = complex.values.first().map(|value| value.text.as_str()).unwrap_or("");
                !DROPPED_LIBRARY_ATTRIBUTES.contains(&defined)
            }
            _ => true,
        },
        Item::Group(group) => group.kind == "type",
    }
}

/// sdf_cond of a conjunction such as "!OE_N & DM[2]".
pub fn sdf_cond(when: &str) -> Result<String> {
    let terms: Vec<String> = parse_when(when)?
        .into_iter()
        .map(|(pin, high)| format!("{}==1'b{}", pin, if high { 1 } else { 0 }))
        .collect();
    Ok(terms.join(" & "))
}

fn clean_pin(pin: &Group) -> Group {
    let mut pin = pin.clone();
    pin.retain_items(|item| match item {
        Item::Simple(simple) => KEPT_PIN_ATTRIBUTES.contains(&simple.name.as_str()),
        Item::Complex(_) => false,
        Item::Group(_) => false,
    });
    pin
}

fn find_pin<'a>(cell: &'a mut Group, name: &str) -> Option<&'a mut Group> {
    for item in cell.items.iter_mut() {
        if let Item::Group(group) = item {
            if group.kind == "pin" && group.name() == Some(name) {
                return Some(group);
            }
            if group.kind == "bus" {
                if let Some(pin) = find_pin(group, name) {
                    return Some(pin);
                }
            }
        }
    }
    None
}

/// The view of one node: the kit's header facts and cell skeleton, and only our own numbers.
pub fn write_view(kit: &Group, modes: &Modes, name: &str, node: &NodeTables) -> Result<Group> {
    let kit_cell = kit
        .group("cell", &modes.cell)
        .with_context(|| format!("kit library has no cell {}", modes.cell))?;
    let mut library = Group::new("library", vec![Value::quoted(name)]);
    if node.arcs.is_empty() {
        bail!("a view needs at least one characterised arc");
    }
    let mut grids: Vec<(&[f64], &[f64])> = Vec::new();
    for arc in &node.arcs {
        let grid = (arc.index_1.as_slice(), arc.index_2.as_slice());
        if !grids.contains(&grid) {
            grids.push(grid);
        }
    }
    let template_of = |arc: &crate::flow::ArcTables| -> Result<String> {
        grids
            .iter()
            .position(|grid| grid.0 == arc.index_1.as_slice() && grid.1 == arc.index_2.as_slice())
            .map(template_name)
            .context("an arc's grid is missing from the templates")
    };

    // HEADER
    for item in kit.items.iter().filter(|item| kept_library_item(item)) {
        library.items.push(item.clone());
    }
    library.push_simple("default_fanout_load", Value::number(1.0));
    library.push_simple("nom_process", Value::number(1.0));
    library.push_simple("nom_temperature", Value::number(node.temp));
    library.push_simple("nom_voltage", Value::number(node.core));
    for (supply, kind) in &modes.supplies {
        let volts = match kind.as_str() {
            "core" => node.core,
            "io" => node.io,
            _ => 0.0,
        };
        library.push_complex("voltage_map", vec![Value::quoted(supply), Value::number(volts)]);
    }
    let conditions_name = format!("{}_{}", node.process, node.node.trim_start_matches(&format!("{}_", node.process)));
    let mut conditions = Group::new("operating_conditions", vec![Value::quoted(&conditions_name)]);
    conditions.push_simple("process", Value::number(1.0));
    conditions.push_simple("temperature", Value::number(node.temp));
    conditions.push_simple("voltage", Value::number(node.core));
    conditions.push_simple("tree_type", Value::quoted("balanced_tree"));
    library.push_group(conditions);
    library.push_simple("default_operating_conditions", Value::quoted(&conditions_name));
    for (position, (slews, loads)) in grids.iter().enumerate() {
        let mut template = Group::new("lu_table_template", vec![Value::quoted(&template_name(position))]);
        template.push_simple("variable_1", Value::quoted("input_net_transition"));
        template.push_complex("index_1", vec![Value::quoted(&join(slews))]);
        template.push_simple("variable_2", Value::quoted("total_output_net_capacitance"));
        template.push_complex("index_2", vec![Value::quoted(&join(loads))]);
        library.push_group(template);
    }

    // CELL
    let mut cell = Group::new("cell", kit_cell.args.clone());
    for item in &kit_cell.items {
        match item {
            Item::Simple(simple) if simple.name == "cell_leakage_power" => {}
            Item::Group(group) if group.kind == "pin" => cell.push_group(clean_pin(group)),
            Item::Group(group) if group.kind == "bus" => {
                let mut bus = group.clone();
                bus.retain_items(|item| !matches!(item, Item::Group(inner) if inner.kind != "pin"));
                for inner in bus.items.iter_mut() {
                    if let Item::Group(pin) = inner {
                        *pin = clean_pin(pin);
                    }
                }
                cell.push_group(bus);
            }
            Item::Group(group) if group.kind == "pg_pin" => cell.push_group(group.clone()),
            Item::Group(_) => {}
            other => cell.items.push(other.clone()),
        }
    }
    for capacitance in &node.capacitances {
        let pin = find_pin(&mut cell, &capacitance.pin)
            .with_context(|| format!("the kit cell has no pin {}", capacitance.pin))?;
        pin.push_simple("capacitance", Value::number(round(0.5 * (capacitance.rise + capacitance.fall))));
        pin.push_simple("rise_capacitance", Value::number(round(capacitance.rise)));
        pin.push_simple("fall_capacitance", Value::number(round(capacitance.fall)));
    }
    for arc in &node.arcs {
        let pin = find_pin(&mut cell, &arc.pin).with_context(|| format!("the kit cell has no pin {}", arc.pin))?;
        let mut timing = Group::new("timing", Vec::new());
        timing.push_simple("related_pin", Value::quoted(&arc.related_pin));
        timing.push_simple("timing_type", Value::quoted(&arc.timing_type));
        timing.push_simple("timing_sense", Value::quoted(&arc.timing_sense));
        timing.push_simple("when", Value::quoted(&arc.when));
        timing.push_simple("sdf_cond", Value::quoted(&sdf_cond(&arc.when)?));
        let kinds: &[&str] = if arc.timing_type == "three_state_disable" {
            &["cell_rise", "cell_fall"]
        } else {
            &["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        };
        if arc.tables.len() != kinds.len() {
            bail!("{} to {} ({}) has {} tables, expected {}", arc.related_pin, arc.pin, arc.timing_type, arc.tables.len(), kinds.len());
        }
        let template = template_of(arc)?;
        for &kind in kinds {
            let values = arc.tables.get(kind).with_context(|| format!("arc has no {} table", kind))?;
            let table = Table {
                index_1: arc.index_1.clone(),
                index_2: arc.index_2.clone(),
                values: values.iter().map(|row| row.iter().map(|value| round(*value)).collect()).collect(),
            };
            timing.push_group(table_to_group(kind, &template, &table));
        }
        pin.push_group(timing);
    }
    set_limits(&mut cell, &node.arcs)?;
    library.push_group(cell);
    Ok(library)
}

/// Limits where the tables end: an output or inout pin gets the largest load of its tables as
/// `max_capacitance`, a pin that a table relates the largest slew as `max_transition`, and an
/// inout pin a `max_transition` no smaller than the largest transition its own tables give, so
/// that a timer flags a load or a slew past the tables and none that the view itself makes.
fn set_limits(cell: &mut Group, arcs: &[crate::flow::ArcTables]) -> Result<()> {
    let mut loads: BTreeMap<&str, f64> = BTreeMap::new();
    let mut slews: BTreeMap<&str, f64> = BTreeMap::new();
    let mut transitions: BTreeMap<&str, f64> = BTreeMap::new();
    for arc in arcs {
        let last_load = arc.index_2.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        let last_slew = arc.index_1.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        if !last_load.is_finite() || !last_slew.is_finite() {
            bail!("{} to {} has an empty index", arc.related_pin, arc.pin);
        }
        let load = loads.entry(&arc.pin).or_insert(last_load);
        *load = load.max(last_load);
        let slew = slews.entry(&arc.related_pin).or_insert(last_slew);
        *slew = slew.max(last_slew);
        for kind in ["rise_transition", "fall_transition"] {
            for value in arc.tables.get(kind).into_iter().flatten().flatten() {
                let largest = transitions.entry(&arc.pin).or_insert(round(*value));
                *largest = largest.max(round(*value));
            }
        }
    }
    for (pin_name, load) in &loads {
        let pin = find_pin(cell, pin_name).with_context(|| format!("the kit cell has no pin {}", pin_name))?;
        insert_before_groups(pin, "max_capacitance", *load);
    }
    let mut limits: BTreeMap<&str, f64> = BTreeMap::new();
    for (pin_name, slew) in &slews {
        limits.insert(pin_name, *slew);
    }
    for (pin_name, transition) in &transitions {
        let pin = find_pin(cell, pin_name).with_context(|| format!("the kit cell has no pin {}", pin_name))?;
        let direction = pin.simple("direction").with_context(|| format!("pin {} has no direction", pin_name))?;
        if direction.text == "inout" {
            let limit = limits.entry(pin_name).or_insert(*transition);
            *limit = limit.max(*transition);
        }
    }
    for (pin_name, limit) in &limits {
        let pin = find_pin(cell, pin_name).with_context(|| format!("the kit cell has no pin {}", pin_name))?;
        insert_before_groups(pin, "max_transition", *limit);
    }
    Ok(())
}

fn insert_before_groups(pin: &mut Group, name: &str, value: f64) {
    let mut scratch = Group::new("scratch", Vec::new());
    scratch.push_simple(name, Value::number(value));
    let position = pin.items.iter().position(|item| matches!(item, Item::Group(_))).unwrap_or(pin.items.len());
    pin.items.insert(position, scratch.items.remove(0));
}

/// Marks a view whose target lies outside its grid on some axis, or outside the kit's
/// temperature range: `ark_extrapolated` names each such axis and its distance from the last
/// node.
pub fn mark_extrapolated(library: &mut Group, marks: &[(&str, f64)]) -> Result<()> {
    if marks.is_empty() {
        return Ok(());
    }
    let text: Vec<String> = marks
        .iter()
        .map(|(axis, distance)| format!("{} {}", axis, crate::grid::distance_text(*distance)))
        .collect();
    mark_library(library, "ark_extrapolated", &text.join(", "))
}

/// Netlists a view can be made on, as `ark_netlist` names them.
pub const NETLISTS: [&str; 3] = ["extracted", "schematic", "extracted-rc"];

/// Names the netlist a view was made on in `ark_netlist`.
pub fn mark_netlist(library: &mut Group, netlist: &str) -> Result<()> {
    if !NETLISTS.contains(&netlist) {
        bail!("'{}' is not a netlist a view is made on ({})", netlist, NETLISTS.join(", "));
    }
    mark_library(library, "ark_netlist", netlist)
}

/// A library attribute of ours, declared with `define` so that OpenSTA reads it without a
/// warning, after the kit's defines and before the cell.
fn mark_library(library: &mut Group, name: &str, text: &str) -> Result<()> {
    let present = library.items.iter().any(|item| matches!(item, Item::Simple(simple) if simple.name == name));
    if present {
        bail!("the view holds {} already", name);
    }
    let mut scratch = Group::new("scratch", Vec::new());
    scratch.push_complex("define", vec![Value::word(name), Value::word("library"), Value::word("string")]);
    scratch.push_simple(name, Value::quoted(text));
    let mut items = scratch.items.into_iter();
    let (define, attribute) = (items.next().context("define")?, items.next().context("attribute")?);
    let after_defines = library
        .items
        .iter()
        .rposition(|item| matches!(item, Item::Complex(complex) if complex.name == "define"))
        .map(|position| position + 1)
        .unwrap_or(0);
    library.items.insert(after_defines, define);
    let before_cells = library
        .items
        .iter()
        .position(|item| matches!(item, Item::Group(group) if group.kind == "cell"))
        .unwrap_or(library.items.len());
    library.items.insert(before_cells, attribute);
    Ok(())
}


// PROVENANCE

/// How a view was made, for its header and its `ark_netlist`.
pub struct Provenance {
    pub made: Made,
    pub netlist: &'static str,
}

pub enum Made {
    Characterised { node: String },
    /// `ageing` names the ageing input of the nodes above age 0, when the stencil has any.
    Derated { target: String, nodes: Vec<String>, ageing: Option<String> },
}

const GENERATED: &str = "/* Generated by ark-derate ";
const AGAIN: &str = "   Made again from the repository root by\n     ark-derate ";
const TEST_VIEW: &str = "   A test view made on the schematic netlist, not one to ship.\n";

fn netlist_words(netlist: &str) -> &'static str {
    match netlist {
        "extracted" => "the extracted netlist (Magic, C only)",
        "schematic" => "the kit's schematic netlist, which has no wiring parasitics",
        _ => "the extracted netlist with wire resistance on some nets",
    }
}

fn wrap(text: &str, indent: &str, width: usize) -> String {
    let mut lines: Vec<String> = Vec::new();
    let mut line = String::new();
    for word in text.split_whitespace() {
        if !line.is_empty() && indent.len() + line.len() + 1 + word.len() > width {
            lines.push(format!("{}{}", indent, line));
            line.clear();
        }
        if !line.is_empty() {
            line.push(' ');
        }
        line.push_str(word);
    }
    if !line.is_empty() {
        lines.push(format!("{}{}", indent, line));
    }
    lines.join("\n")
}

/// The header comment of a view: how it was made, on which netlist, and the command that makes
/// it again (`command` begins with `ark-derate`).
pub fn view_header(provenance: &Provenance, command: &str) -> String {
    let netlist = netlist_words(provenance.netlist);
    let made = match &provenance.made {
        Made::Characterised { node } => format!("Characterised by our own ngspice runs at its own point ({}) on {}.", node, netlist),
        Made::Derated { target, nodes, ageing } => {
            let aged = match ageing {
                Some(input) => format!(" The nodes above 0 years ran on that netlist aged by {}, and age is interpolated in t^n.", input),
                None => String::new(),
            };
            format!(
                "Derated from our own ngspice runs at the nodes {} on {}.{} No run was made at its own point ({}).",
                nodes.join(", "),
                netlist,
                aged,
                target
            )
        }
    };
    let mut text = format!("{}{}. Do not edit.\n{}\n", GENERATED, env!("CARGO_PKG_VERSION"), wrap(&made, "   ", 92));
    if provenance.netlist == "schematic" {
        text.push_str(TEST_VIEW);
    }
    text.push_str(&format!("   Made again from the repository root by\n     {} */\n", command));
    text
}

/// A written view as a user reads it: its header says how it was made, on the netlist that
/// `ark_netlist` names, with the command that makes it again, and the library passes
/// `check_view`.
pub fn check_view_text(text: &str, file: &str) -> Result<Group> {
    let header = text
        .strip_prefix(GENERATED)
        .and_then(|rest| rest.split_once("*/"))
        .map(|(header, _)| format!("{}{}*/", GENERATED, header))
        .with_context(|| format!("{} does not begin with the generator's header", file))?;
    if !header.contains(AGAIN) {
        bail!("{}: the header gives no command that makes the view again", file);
    }
    if !header.contains("Characterised by our own ngspice runs at its own point") && !header.contains("Derated from our own ngspice runs at the nodes") {
        bail!("{}: the header does not say how the view was made", file);
    }
    let library = liberty::parse_checked(text, file).with_context(|| format!("{} does not read back", file))?;
    check_view(&library).with_context(|| file.to_string())?;
    let netlist = library.simple("ark_netlist").context("ark_netlist")?.text.clone();
    let words = netlist_words(&netlist);
    if !header.split_whitespace().collect::<Vec<_>>().join(" ").contains(words) {
        bail!("{}: ark_netlist says {} and the header does not", file, netlist);
    }
    if (netlist == "schematic") != header.contains(TEST_VIEW) {
        bail!("{}: a view made on the schematic netlist, and only such a view, says it is a test view", file);
    }
    Ok(library)
}

// VIEW CHECK

fn numbers(values: &[Value]) -> Result<Vec<f64>> {
    let mut list = Vec::new();
    for value in values {
        for word in value.text.split(',') {
            let word = word.trim();
            list.push(word.parse::<f64>().with_context(|| format!("'{}' in an index is not a number", word))?);
        }
    }
    Ok(list)
}

fn last_index(table: &Group, name: &str) -> Result<Option<f64>> {
    for item in &table.items {
        if let Item::Complex(complex) = item {
            if complex.name == name {
                let values = numbers(&complex.values)?;
                return Ok(values.into_iter().fold(None, |largest: Option<f64>, value| Some(largest.map_or(value, |l| l.max(value)))));
            }
        }
    }
    Ok(None)
}

fn largest_value(table: &Group) -> Result<Option<f64>> {
    let mut largest: Option<f64> = None;
    for item in &table.items {
        if let Item::Complex(complex) = item {
            if complex.name == "values" {
                for value in numbers(&complex.values)? {
                    largest = Some(largest.map_or(value, |l: f64| l.max(value)));
                }
            }
        }
    }
    Ok(largest)
}

fn pins(group: &Group) -> Vec<&Group> {
    let mut found = Vec::new();
    for item in &group.items {
        if let Item::Group(inner) = item {
            match inner.kind.as_str() {
                "pin" => found.push(inner),
                "bus" => found.extend(pins(inner)),
                _ => {}
            }
        }
    }
    found
}

fn limit(pin: &Group, name: &str) -> Result<Option<f64>> {
    match pin.simple(name) {
        Some(value) => Ok(Some(value.text.parse::<f64>().with_context(|| format!("{} '{}' is not a number", name, value.text))?)),
        None => Ok(None),
    }
}

/// What a user reads off a written view: one `default_operating_conditions`, naming a group
/// the view defines; `ark_netlist` declared and naming a netlist; and limits where the tables
/// end (`max_capacitance` the largest load of a pin's tables, `max_transition` the largest slew
/// of the tables a pin relates, and on an inout pin no smaller than its own largest transition).
pub fn check_view(library: &Group) -> Result<()> {
    let defaults: Vec<&str> = library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Simple(simple) if simple.name == "default_operating_conditions" => Some(simple.value.text.as_str()),
            _ => None,
        })
        .collect();
    if defaults.len() != 1 {
        bail!("the view says default_operating_conditions {} times, not once", defaults.len());
    }
    if library.group("operating_conditions", defaults[0]).is_none() {
        bail!("default_operating_conditions names {}, which the view does not define", defaults[0]);
    }
    let declared = library.items.iter().any(|item| {
        matches!(item, Item::Complex(complex) if complex.name == "define" && complex.values.first().map(|value| value.text.as_str()) == Some("ark_netlist"))
    });
    let netlist = library.simple("ark_netlist").context("the view does not name its netlist (ark_netlist)")?;
    if !declared {
        bail!("ark_netlist is not declared with define");
    }
    if !NETLISTS.contains(&netlist.text.as_str()) {
        bail!("ark_netlist '{}' names no netlist a view is made on", netlist.text);
    }

    let mut loads: BTreeMap<String, f64> = BTreeMap::new();
    let mut slews: BTreeMap<String, f64> = BTreeMap::new();
    let mut transitions: BTreeMap<String, f64> = BTreeMap::new();
    for cell in library.items.iter().filter_map(|item| match item {
        Item::Group(group) if group.kind == "cell" => Some(group),
        _ => None,
    }) {
        for pin in pins(cell) {
            let name = pin.name().context("a pin without a name")?.to_string();
            for timing in pin.items.iter().filter_map(|item| match item {
                Item::Group(group) if group.kind == "timing" => Some(group),
                _ => None,
            }) {
                let related = timing.simple("related_pin").context("a timing group without related_pin")?.text.clone();
                for table in timing.items.iter().filter_map(|item| match item {
                    Item::Group(group) => Some(group),
                    _ => None,
                }) {
                    let template = table
                        .name()
                        .and_then(|template| library.group("lu_table_template", template))
                        .with_context(|| format!("{} table of {} names no template of the view", table.kind, name))?;
                    let slew = last_index(table, "index_1")?.or(last_index(template, "index_1")?);
                    let load = last_index(table, "index_2")?.or(last_index(template, "index_2")?);
                    let (slew, load) = (slew.context("a table without index_1")?, load.context("a table without index_2")?);
                    let entry = loads.entry(name.clone()).or_insert(load);
                    *entry = entry.max(load);
                    let entry = slews.entry(related.clone()).or_insert(slew);
                    *entry = entry.max(slew);
                    if table.kind.ends_with("_transition") {
                        if let Some(largest) = largest_value(table)? {
                            let entry = transitions.entry(name.clone()).or_insert(largest);
                            *entry = entry.max(largest);
                        }
                    }
                }
            }
        }
        for pin in pins(cell) {
            let name = pin.name().context("a pin without a name")?;
            let direction = pin.simple("direction").with_context(|| format!("pin {} has no direction", name))?.text.clone();
            if let Some(load) = loads.get(name) {
                match limit(pin, "max_capacitance")? {
                    Some(value) if value == *load => {}
                    Some(value) => bail!("{} has max_capacitance {} where its tables end at {}", name, value, load),
                    None => bail!("{} has tables up to {} and no max_capacitance", name, load),
                }
            }
            let mut wanted = slews.get(name).copied();
            if direction == "inout" {
                if let Some(largest) = transitions.get(name) {
                    wanted = Some(wanted.map_or(*largest, |slew| slew.max(*largest)));
                }
            }
            match (wanted, limit(pin, "max_transition")?) {
                (Some(wanted), Some(value)) if value == wanted => {}
                (Some(wanted), Some(value)) => bail!("{} has max_transition {} where its tables give {}", name, value, wanted),
                (Some(wanted), None) => bail!("{} has tables up to {} ns of slew and no max_transition", name, wanted),
                (None, _) => {}
            }
        }
    }
    Ok(())
}

/// The first grid keeps the stage 1 name, so a view with PAD arcs only is unchanged.
fn template_name(position: usize) -> String {
    if position == 0 {
        TEMPLATE_NAME.to_string()
    } else {
        format!("{}_{}", TEMPLATE_NAME, position + 1)
    }
}

fn join(values: &[f64]) -> String {
    values.iter().map(|value| liberty::ast::format_number(*value)).collect::<Vec<_>>().join(", ")
}

/// Six significant digits, far below the deck's numerical error.
fn round(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let digits = 6 - value.abs().log10().ceil() as i32;
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_keep_no_kit_figure() {
        let text = "library (k) { cell (c) { pin (A) { direction : input; min_pulse_width_high : 15.5; \
                    capacitance : 0.1; max_transition : 1.5; function : \"B\"; } } }";
        let library = liberty::parse_str(text, "case").unwrap();
        let pin = library.group("cell", "c").unwrap().group("pin", "A").unwrap();
        let cleaned = clean_pin(pin);
        let names: Vec<&str> = cleaned
            .items
            .iter()
            .map(|item| match item {
                Item::Simple(simple) => simple.name.as_str(),
                _ => "other",
            })
            .collect();
        assert_eq!(names, vec!["direction", "function"]);
    }

    #[test]
    fn sdf_cond_of_when() {
        assert_eq!(sdf_cond("!OE_N & DM[2]").unwrap(), "OE_N==1'b0 & DM[2]==1'b1");
        assert!(sdf_cond("A | B").is_err());
    }

    #[test]
    fn each_grid_gets_its_template_and_a_disable_two_tables() {
        use crate::flow::{ArcTables, NodeTables};
        let kit = liberty::parse_str(
            "library (k) { cell (sky130_fd_io__top_gpiov2) { pin (OE_N) { direction : input; } \
             pin (PAD) { direction : inout; } pin (IN) { direction : output; } } }",
            "kit",
        )
        .unwrap();
        let modes = Modes::from_str(include_str!("../../../config/gpiov2_modes.toml")).unwrap();
        let table = |rows: usize, columns: usize| vec![vec![1.0; columns]; rows];
        let arc = |pin: &str, related: &str, kind: &str, loads: Vec<f64>, names: &[&str]| ArcTables {
            pin: pin.into(),
            related_pin: related.into(),
            timing_type: kind.into(),
            timing_sense: "positive_unate".into(),
            when: "DM[2]".into(),
            index_1: vec![0.01, 1.5],
            index_2: loads.clone(),
            tables: names.iter().map(|name| (name.to_string(), table(2, loads.len()))).collect(),
        };
        let all = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
        let mut node = NodeTables {
            node: "tt_025C_1v80_3v30_0y".into(),
            process: "tt".into(),
            core: 1.8,
            io: 3.3,
            temp: 25.0,
            age: 0.0,
            capacitances: Vec::new(),
            arcs: vec![
                arc("PAD", "OE_N", "three_state_disable", vec![2.4, 15.6], &["cell_rise", "cell_fall"]),
                arc("IN", "PAD", "combinational", vec![0.01, 0.05, 0.2], &all),
            ],
            failed: Vec::new(),
            key: String::new(),
            points: Vec::new(),
            retried: Vec::new(),
            netlist_sha256: String::new(),
        };
        let view = write_view(&kit, &modes, "v", &node).unwrap();
        let templates: Vec<&str> = view.groups("lu_table_template").filter_map(|group| group.name()).collect();
        assert_eq!(templates, vec!["ark_delay_template", "ark_delay_template_2"]);
        let cell = view.group("cell", "sky130_fd_io__top_gpiov2").unwrap();
        let disable = cell.group("pin", "PAD").unwrap().groups("timing").next().unwrap();
        assert_eq!(disable.all_groups().count(), 2);
        let input = cell.group("pin", "IN").unwrap().groups("timing").next().unwrap();
        assert_eq!(input.groups("cell_rise").next().unwrap().name(), Some("ark_delay_template_2"));
        node.arcs[0].tables.remove("cell_fall");
        assert!(write_view(&kit, &modes, "v", &node).is_err());
    }

    #[test]
    fn extrapolated_views_declare_their_mark() {
        let mut library = liberty::parse_str("library (v) { define (other, library, string); time_unit : \"1ns\"; cell (c) { } }", "v").unwrap();
        mark_extrapolated(&mut library, &[("temp", 30.0), ("core", 1.9 - 1.95)]).unwrap();
        let text = liberty::write::write(&library);
        let define = text.find("define(ark_extrapolated").expect("define");
        let attribute = text.find("ark_extrapolated : \"temp 30, core -0.05\"").expect("attribute");
        assert!(define < attribute && attribute < text.find("cell (c)").unwrap(), "{}", text);
        let mut clean = liberty::parse_str("library (v) { cell (c) { } }", "v").unwrap();
        mark_extrapolated(&mut clean, &[]).unwrap();
        assert!(!liberty::write::write(&clean).contains("ark_extrapolated"));
    }

    #[test]
    fn rounding_keeps_six_digits() {
        assert_eq!(round(3.14159265), 3.14159);
        assert_eq!(round(0.000123456789), 0.000123457);
        assert_eq!(round(1234567.0), 1234570.0);
    }

    // VIEW CHECK AND PROVENANCE

    fn small_view(netlist: &'static str) -> Group {
        use crate::flow::{ArcTables, NodeTables};
        let kit = liberty::parse_str(
            "library (k) { default_operating_conditions : \"kit_corner\"; \
             cell (sky130_fd_io__top_gpiov2) { pin (OE_N) { direction : input; } pin (OUT) { direction : input; } \
             pin (PAD) { direction : inout; max_capacitance : 551.117; } } }",
            "kit",
        )
        .unwrap();
        let modes = Modes::from_str(include_str!("../../../config/gpiov2_modes.toml")).unwrap();
        // every corner of every table differs, and the largest transition lies inside
        let table = |base: f64| vec![vec![base, base + 0.3, base + 0.9], vec![base + 0.1, base + 2.6, base + 1.2]];
        let arc = |related: &str, slews: Vec<f64>| ArcTables {
            pin: "PAD".into(),
            related_pin: related.into(),
            timing_type: "combinational".into(),
            timing_sense: "positive_unate".into(),
            when: "DM[2]".into(),
            index_1: slews,
            index_2: vec![2.4, 8.0, 15.6],
            tables: [("cell_rise", 1.0), ("cell_fall", 1.1), ("rise_transition", 0.2), ("fall_transition", 0.25)]
                .iter()
                .map(|(name, base)| (name.to_string(), table(*base)))
                .collect(),
        };
        let node = NodeTables {
            node: "tt_025C_1v80_3v30_0y".into(),
            process: "tt".into(),
            core: 1.8,
            io: 3.3,
            temp: 25.0,
            age: 0.0,
            capacitances: Vec::new(),
            arcs: vec![arc("OUT", vec![0.01, 1.5]), arc("OE_N", vec![0.01, 0.75])],
            failed: Vec::new(),
            key: String::new(),
            points: Vec::new(),
            retried: Vec::new(),
            netlist_sha256: String::new(),
        };
        let mut view = write_view(&kit, &modes, "v", &node).unwrap();
        mark_netlist(&mut view, netlist).unwrap();
        view
    }

    fn reread(view: &Group) -> Group {
        liberty::parse_str(&liberty::write::write(view), "view").unwrap()
    }

    #[test]
    fn limits_end_where_the_tables_end() {
        let view = reread(&small_view("extracted"));
        check_view(&view).unwrap();
        let cell = view.group("cell", "sky130_fd_io__top_gpiov2").unwrap();
        let value = |pin: &str, name: &str| cell.group("pin", pin).unwrap().simple(name).map(|value| value.text.clone());
        assert_eq!(value("PAD", "max_capacitance").as_deref(), Some("15.6"));
        // PAD's own largest transition (0.25 + 2.6) is above every slew it is related by
        assert_eq!(value("PAD", "max_transition").as_deref(), Some("2.85"));
        // each input takes the largest slew of the tables that relate it
        assert_eq!(value("OUT", "max_transition").as_deref(), Some("1.5"));
        assert_eq!(value("OE_N", "max_transition").as_deref(), Some("0.75"));
        assert_eq!(value("OUT", "max_capacitance"), None);
    }

    #[test]
    fn one_default_operating_conditions_of_the_view() {
        let view = small_view("extracted");
        let text = liberty::write::write(&view);
        assert_eq!(text.matches("default_operating_conditions").count(), 1);
        assert!(!text.contains("kit_corner"));
        let twice = text.replacen("default_operating_conditions", "default_operating_conditions : \"kit_corner\";\n\tdefault_operating_conditions", 1);
        assert!(check_view(&liberty::parse_str(&twice, "v").unwrap()).is_err());
        let undefined = text.replace("default_operating_conditions : \"tt_025C_1v80_3v30_0y\"", "default_operating_conditions : \"kit_corner\"");
        assert_ne!(undefined, text);
        assert!(check_view(&liberty::parse_str(&undefined, "v").unwrap()).is_err());
    }

    #[test]
    fn limits_off_the_index_fail() {
        let text = liberty::write::write(&small_view("extracted"));
        for (from, to) in [
            ("max_capacitance : 15.6", "max_capacitance : 15.61"),
            ("max_capacitance : 15.6", "max_capacitance : 15.59"),
            ("max_transition : 1.5", "max_transition : 1.51"),
            ("max_transition : 2.85", "max_transition : 2.84"),
            ("max_transition : 2.85", "max_transition : 2.86"),
        ] {
            let changed = text.replace(from, to);
            assert_ne!(changed, text, "{}", from);
            assert!(check_view(&liberty::parse_str(&changed, "v").unwrap()).is_err(), "{}", to);
        }
        let missing = text.replace("\t\t\tmax_capacitance : 15.6;\n", "");
        assert_ne!(missing, text);
        assert!(check_view(&liberty::parse_str(&missing, "v").unwrap()).is_err());
    }

    #[test]
    fn ark_netlist_is_declared_and_named() {
        let text = liberty::write::write(&small_view("schematic"));
        check_view(&liberty::parse_str(&text, "v").unwrap()).unwrap();
        let missing = text.replace("\tark_netlist : \"schematic\";\n", "");
        assert_ne!(missing, text);
        assert!(check_view(&liberty::parse_str(&missing, "v").unwrap()).is_err());
        let undeclared = text.replace("define(ark_netlist, library, string);", "");
        assert_ne!(undeclared, text);
        assert!(check_view(&liberty::parse_str(&undeclared, "v").unwrap()).is_err());
        let other = text.replace("ark_netlist : \"schematic\"", "ark_netlist : \"nokit\"");
        assert!(check_view(&liberty::parse_str(&other, "v").unwrap()).is_err());
        assert!(mark_netlist(&mut small_view("extracted"), "extracted").is_err());
        assert!(mark_netlist(&mut Group::new("library", Vec::new()), "nokit").is_err());
    }

    #[test]
    fn header_says_how_and_on_what() {
        let command = "ark-derate run --held-out tests/cases/held_out.toml";
        let extracted = Provenance { made: Made::Characterised { node: "tt_025C_1v80_3v30_0y".into() }, netlist: "extracted" };
        let text = view_header(&extracted, command) + &liberty::write::write(&small_view("extracted"));
        check_view_text(&text, "extracted").unwrap();
        let flat = text.split_whitespace().collect::<Vec<_>>().join(" ");
        assert!(flat.contains("at its own point (tt_025C_1v80_3v30_0y) on the extracted netlist"));
        assert!(!text.contains("test view"));
        assert!(text.contains(&format!("   Made again from the repository root by\n     {} */", command)));

        let nodes: Vec<String> = ["tt_100C_1v60_3v00_0y", "tt_100C_1v80_3v60_0y"].iter().map(|name| name.to_string()).collect();
        let schematic = Provenance { made: Made::Derated { target: "tt_100C_1v70_3v15_0y".into(), nodes, ageing: None }, netlist: "schematic" };
        let text = view_header(&schematic, command) + &liberty::write::write(&small_view("schematic"));
        check_view_text(&text, "schematic").unwrap();
        let flat = text.split_whitespace().collect::<Vec<_>>().join(" ");
        assert!(flat.contains("Derated from our own ngspice runs at the nodes tt_100C_1v60_3v00_0y, tt_100C_1v80_3v60_0y"));
        assert!(flat.contains("No run was made at its own point (tt_100C_1v70_3v15_0y)"));
        assert!(text.contains("A test view made on the schematic netlist, not one to ship."));

        // a header that disagrees with ark_netlist, or says nothing of it, fails
        let swapped = view_header(&extracted, command) + &liberty::write::write(&small_view("schematic"));
        assert!(check_view_text(&swapped, "swapped").is_err());
        let unmarked = text.replace(TEST_VIEW, "");
        assert!(check_view_text(&unmarked, "unmarked").is_err());
        let no_command = text.replace("Made again from the repository root by", "Made by");
        assert!(check_view_text(&no_command, "no command").is_err());
        assert!(check_view_text(&liberty::write::write(&small_view("extracted")), "bare").is_err());
    }
}
