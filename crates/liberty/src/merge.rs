use std::fmt;

use anyhow::bail;

use crate::ast::{Group, Item, Value};

/// Which library wins a clash.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Prefer {
    First,
    Second,
}

/// Two items at the same place that differ, such as one arc with one `when`
/// and different tables.
#[derive(Clone, Debug, PartialEq)]
pub struct Clash {
    pub path: String,
    pub difference: String,
}

impl fmt::Display for Clash {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.path, self.difference)
    }
}

// Groups merged item by item; every other group is one unit
const MERGED: &[&str] = &["library", "cell", "pin", "bus", "bundle"];

// Units decide what every number means, so no side may win on them
const UNITS: &[&str] = &[
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
];

// IDENTITY

/// An attribute's text, empty where the group has none.
fn text_of(group: &Group, name: &str) -> String {
    group.simple(name).map(|value| value.text.clone()).unwrap_or_default()
}

/// What makes two items the same place in their parents.
fn identity(item: &Item) -> String {
    match item {
        Item::Simple(simple) => simple.name.clone(),
        Item::Complex(complex) => match complex.name.as_str() {
            "define" | "voltage_map" => format!(
                "{}({}, ...)",
                complex.name,
                complex.values.iter().take(2).map(|value| value.text.as_str()).collect::<Vec<_>>().join(", ")
            ),
            _ => format!("{}(...)", complex.name),
        },
        Item::Group(group) => match group.kind.as_str() {
            "timing" => {
                let timing_type = group.simple("timing_type").map(|value| value.text.as_str()).unwrap_or("combinational");
                format!(
                    "timing(related_pin={}, timing_type={}, when={})",
                    text_of(group, "related_pin"),
                    timing_type,
                    text_of(group, "when")
                )
            }
            "internal_power" => format!(
                "internal_power(related_pin={}, related_pg_pin={}, when={})",
                text_of(group, "related_pin"),
                text_of(group, "related_pg_pin"),
                text_of(group, "when")
            ),
            "leakage_power" => format!(
                "leakage_power(related_pg_pin={}, when={})",
                text_of(group, "related_pg_pin"),
                text_of(group, "when")
            ),
            _ => format!(
                "{}({})",
                group.kind,
                group.args.iter().map(|value| value.text.as_str()).collect::<Vec<_>>().join(",")
            ),
        },
    }
}

/// Identities with an occurrence count, so a repeated identity pairs up in order.
fn keys(items: &[Item]) -> Vec<String> {
    let mut seen: Vec<String> = Vec::new();
    items
        .iter()
        .map(|item| {
            // blanks do not count, so `!OE_N&DM[2]` and `!OE_N & DM[2]` are one condition
            let base: String = identity(item).chars().filter(|c| !c.is_whitespace()).collect();
            let count = seen.iter().filter(|earlier| **earlier == base).count();
            seen.push(base.clone());
            if count == 0 {
                base
            } else {
                format!("{} #{}", base, count + 1)
            }
        })
        .collect()
}

fn describe(item: &Item) -> String {
    match item {
        Item::Simple(simple) => format!("{} : {}", simple.name, simple.value),
        Item::Complex(complex) => format!(
            "{}({})",
            complex.name,
            complex.values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(", ")
        ),
        Item::Group(group) => identity(&Item::Group(group.clone())),
    }
}

/// Values are the same when their texts are, or when both are the same
/// number; quoting and the way a number or a condition is spelt do not count.
fn same_value(left: &Value, right: &Value) -> bool {
    let squeeze = |text: &str| text.chars().filter(|c| !c.is_whitespace()).collect::<String>();
    match (left.number, right.number) {
        (Some(one), Some(other)) => one == other,
        _ => squeeze(&left.text) == squeeze(&right.text),
    }
}

fn same_values(left: &[Value], right: &[Value]) -> bool {
    left.len() == right.len() && left.iter().zip(right).all(|(one, other)| same_value(one, other))
}

fn same(left: &Item, right: &Item) -> bool {
    match (left, right) {
        (Item::Simple(one), Item::Simple(other)) => one.name == other.name && same_value(&one.value, &other.value),
        (Item::Complex(one), Item::Complex(other)) => one.name == other.name && same_values(&one.values, &other.values),
        (Item::Group(one), Item::Group(other)) => {
            one.kind == other.kind
                && same_values(&one.args, &other.args)
                && one.items.len() == other.items.len()
                && one.items.iter().zip(&other.items).all(|(mine, theirs)| same(mine, theirs))
        }
        _ => false,
    }
}

fn kind_of(item: &Item) -> (u8, &str) {
    match item {
        Item::Simple(simple) => (0, simple.name.as_str()),
        Item::Complex(complex) => (1, complex.name.as_str()),
        Item::Group(group) => (2, group.kind.as_str()),
    }
}

// MERGE

/// Joins two libraries. The first library's name and order lead; an item only
/// the second has goes after the item ahead of it there. The second's first
/// item, and a cell next to a non-cell, go after the first's items of the same kind.
/// Clashes are refused unless `prefer` names the side that wins, and the
/// clashes taken are returned.
pub fn merge(first: &Group, second: &Group, prefer: Option<Prefer>) -> anyhow::Result<(Group, Vec<Clash>)> {
    if first.kind != "library" || second.kind != "library" {
        bail!("merge needs two library groups, found {} and {}", first.kind, second.kind);
    }
    for name in UNITS {
        let find = |library: &Group| {
            library.items.iter().find(|item| kind_of(item).1 == *name && !matches!(item, Item::Group(_))).cloned()
        };
        match (find(first), find(second)) {
            (Some(one), Some(other)) if !same(&one, &other) => bail!(
                "the libraries use different units ({} against {}); merge does not convert numbers",
                describe(&one),
                describe(&other)
            ),
            (Some(one), None) => bail!("only the first library sets {}; merge does not convert numbers", describe(&one)),
            (None, Some(other)) => {
                bail!("only the second library sets {}; merge does not convert numbers", describe(&other))
            }
            _ => {}
        }
    }
    let mut result = first.clone();
    let mut clashes = Vec::new();
    merge_into(&mut result, second, &format!("library({})", first.name().unwrap_or("")), prefer, &mut clashes);
    if prefer.is_none() && !clashes.is_empty() {
        let list: Vec<String> = clashes.iter().map(|clash| clash.to_string()).collect();
        bail!(
            "{} clash(es), and no side was named to win (--prefer first or --prefer second):\n  {}",
            clashes.len(),
            list.join("\n  ")
        );
    }
    Ok((result, clashes))
}

fn merge_into(target: &mut Group, source: &Group, path: &str, prefer: Option<Prefer>, clashes: &mut Vec<Clash>) {
    let source_keys = keys(&source.items);
    let mut anchor: Option<usize> = None; // where the previous item of the second library went
    for (item, key) in source.items.iter().zip(source_keys) {
        let target_keys = keys(&target.items);
        let Some(position) = target_keys.iter().position(|existing| *existing == key) else {
            let place = match anchor {
                Some(previous) if is_cell(&target.items[previous]) == is_cell(item) => previous + 1,
                _ => insert_place(target, item),
            };
            target.items.insert(place, item.clone());
            anchor = Some(place);
            continue;
        };
        anchor = Some(position);
        let shown = identity(&target.items[position]);
        match (&mut target.items[position], item) {
            (Item::Group(mine), Item::Group(theirs)) if MERGED.contains(&mine.kind.as_str()) => {
                let inner = format!("{}/{}", path, shown);
                merge_into(mine, theirs, &inner, prefer, clashes);
            }
            (mine, theirs) => {
                if same(mine, theirs) {
                    continue;
                }
                let difference = difference(mine, theirs);
                clashes.push(Clash { path: format!("{}/{}", path, shown), difference });
                if prefer == Some(Prefer::Second) {
                    *mine = theirs.clone();
                }
            }
        }
    }
}

/// The first place below the clash where two items that are not the same differ.
fn difference(mine: &Item, theirs: &Item) -> String {
    let (Item::Group(one), Item::Group(other)) = (mine, theirs) else {
        return format!("{} against {}", describe(mine), describe(theirs));
    };
    if one.kind != other.kind || !same_values(&one.args, &other.args) || one.items.len() != other.items.len() {
        return format!("{} items against {}", one.items.len(), other.items.len());
    }
    let (left, right) = one
        .items
        .iter()
        .zip(&other.items)
        .find(|(left, right)| !same(left, right))
        .expect("groups that are not the same differ in an item");
    match left {
        Item::Group(_) => format!("{}/{}", identity(left), difference(left, right)),
        _ => difference(left, right),
    }
}

fn is_cell(item: &Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == "cell")
}

/// After the last item of the same kind; otherwise, in a library, ahead of the
/// first cell so that the header stays in front; otherwise at the end.
fn insert_place(target: &Group, item: &Item) -> usize {
    let kind = kind_of(item);
    if let Some(last) = target.items.iter().rposition(|existing| kind_of(existing) == kind) {
        return last + 1;
    }
    if target.kind == "library" && !is_cell(item) {
        if let Some(cell) = target.items.iter().position(is_cell) {
            return cell;
        }
    }
    target.items.len()
}
