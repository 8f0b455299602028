pub mod ast;
pub mod edit;
pub mod header;
pub mod merge;
pub mod parse;
pub mod subset;
pub mod table;
pub mod validate;
pub mod write;

use std::path::Path;

use anyhow::bail;

pub use ast::{format_number, Complex, Group, Item, Simple, Value};
pub use header::{header_facts, CapacitiveLoadUnit, HeaderFacts, Unit};
pub use parse::{parse_checked, parse_file, parse_str, ParseError};
pub use validate::validate;
pub use table::{table_from_group, table_to_group, Table};
pub use write::write;

/// Counts from a round trip that found no difference.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RoundTrip {
    pub groups: usize,
    pub attributes: usize,
}

fn count(group: &Group, totals: &mut RoundTrip) {
    totals.groups += 1;
    for item in &group.items {
        match item {
            Item::Group(child) => count(child, totals),
            _ => totals.attributes += 1,
        }
    }
}

/// Parses a file, writes it, parses the text again and compares groups and
/// values. Writing the re-parsed library must also give the same text.
pub fn roundtrip(path: &Path) -> anyhow::Result<RoundTrip> {
    let first = parse_file(path)?;
    let text = write(&first);
    let second = parse_checked(&text, &format!("{} (rewritten)", path.display()))?;
    if let Some(difference) = first_difference(&first, &second) {
        bail!("{}: rewritten library differs at {}", path.display(), difference);
    }
    if write(&second) != text {
        bail!("{}: writing the re-parsed library gives different text", path.display());
    }
    let mut totals = RoundTrip { groups: 0, attributes: 0 };
    count(&first, &mut totals);
    Ok(totals)
}

fn label(group: &Group) -> String {
    let args: Vec<String> = group.args.iter().map(|value| value.to_string()).collect();
    format!("{}({})", group.kind, args.join(", "))
}

/// Path of the first group whose kind, arguments or items differ, or None.
pub fn first_difference(left: &Group, right: &Group) -> Option<String> {
    if left.kind != right.kind || left.args != right.args {
        return Some(format!("{} against {}", label(left), label(right)));
    }
    let here = label(left);
    for (number, pair) in left.items.iter().zip(right.items.iter()).enumerate() {
        match pair {
            (Item::Group(one), Item::Group(other)) => {
                if let Some(inner) = first_difference(one, other) {
                    return Some(format!("{}/{}", here, inner));
                }
            }
            (one, other) if !same_item(one, other) => {
                return Some(format!(
                    "{} item {} ({} against {})",
                    here,
                    number + 1,
                    item_label(one),
                    item_label(other)
                ));
            }
            _ => {}
        }
    }
    if left.items.len() != right.items.len() {
        return Some(format!(
            "{} has {} items against {}",
            here,
            left.items.len(),
            right.items.len()
        ));
    }
    None
}

/// Compares attributes without their lines. The derived equality of Simple
/// and Complex includes the line, so Group equality alone would report every
/// rewritten file as different.
fn same_item(left: &Item, right: &Item) -> bool {
    match (left, right) {
        (Item::Simple(one), Item::Simple(other)) => {
            one.name == other.name && one.value == other.value
        }
        (Item::Complex(one), Item::Complex(other)) => {
            one.name == other.name && one.values == other.values
        }
        _ => false,
    }
}

fn item_label(item: &Item) -> String {
    match item {
        Item::Simple(simple) => format!("{} : {}", simple.name, simple.value),
        Item::Complex(complex) => {
            let values: Vec<String> =
                complex.values.iter().map(|value| value.to_string()).collect();
            format!("{}({})", complex.name, values.join(", "))
        }
        Item::Group(group) => label(group),
    }
}
