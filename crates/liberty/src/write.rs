use crate::ast::{Group, Item, Value};

pub fn write(library: &Group) -> String {
    let mut text = String::new();
    write_group(&mut text, library, 0);
    text
}

fn join(values: &[Value]) -> String {
    values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(", ")
}

fn write_group(text: &mut String, group: &Group, depth: usize) {
    let indent = "\t".repeat(depth);
    text.push_str(&format!("{}{} ({}) {{\n", indent, group.kind, join(&group.args)));
    let inner = "\t".repeat(depth + 1);
    for item in &group.items {
        match item {
            Item::Simple(simple) => {
                text.push_str(&format!("{}{} : {};\n", inner, simple.name, simple.value));
            }
            Item::Complex(complex) if complex.name == "values" && complex.values.len() > 1 => {
                let rows: Vec<String> =
                    complex.values.iter().map(|value| value.to_string()).collect();
                let separator = format!(", \\\n{}\t", inner);
                text.push_str(&format!("{}values({});\n", inner, rows.join(&separator)));
            }
            Item::Complex(complex) => {
                text.push_str(&format!("{}{}({});\n", inner, complex.name, join(&complex.values)));
            }
            Item::Group(child) => write_group(text, child, depth + 1),
        }
    }
    text.push_str(&format!("{}}}\n", indent));
}
