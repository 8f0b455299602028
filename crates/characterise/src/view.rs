use anyhow::{bail, Context, Result};
use liberty::ast::{Group, Item, Value};
use liberty::table::{table_to_group, Table};

use crate::config::{parse_when, Modes};
use crate::flow::NodeTables;

/// Library attributes that describe the kit's own simulator runs, not ours.
const DROPPED_LIBRARY_ATTRIBUTES: [&str; 7] = [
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
    library.push_group(cell);
    Ok(library)
}

/// Marks a view whose target lies outside its grid on some axis, or outside the kit's
/// temperature range: `ark_extrapolated` names each such axis and its distance from the last
/// node. The attribute is declared with `define`, so OpenSTA reads it without a warning.
pub fn mark_extrapolated(library: &mut Group, marks: &[(&str, f64)]) -> Result<()> {
    if marks.is_empty() {
        return Ok(());
    }
    let text: Vec<String> = marks
        .iter()
        .map(|(axis, distance)| format!("{} {}", axis, crate::grid::distance_text(*distance)))
        .collect();
    let mut scratch = Group::new("scratch", Vec::new());
    scratch.push_complex("define", vec![Value::word("ark_extrapolated"), Value::word("library"), Value::word("string")]);
    scratch.push_simple("ark_extrapolated", Value::quoted(&text.join(", ")));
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
}
