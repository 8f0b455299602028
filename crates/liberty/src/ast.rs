use std::fmt;

/// One value as it was written, with the parsed number where the text is one.
/// Line and column are 0 for a value made in code.
#[derive(Clone, Debug)]
pub struct Value {
    pub text: String,
    pub quoted: bool,
    pub number: Option<f64>,
    pub line: usize,
    pub column: usize,
}

impl Value {
    pub fn word(text: &str) -> Value {
        Value { text: text.to_string(), quoted: false, number: parse_number(text), line: 0, column: 0 }
    }

    pub fn quoted(text: &str) -> Value {
        Value { text: text.to_string(), quoted: true, number: parse_number(text), line: 0, column: 0 }
    }

    /// An edited number, printed so that it re-parses to the same f64.
    pub fn number(value: f64) -> Value {
        let text = format_number(value);
        Value { text, quoted: false, number: Some(value), line: 0, column: 0 }
    }

    pub fn at(mut self, line: usize, column: usize) -> Value {
        self.line = line;
        self.column = column;
        self
    }

    pub fn as_f64(&self) -> Option<f64> {
        self.number
    }
}

impl PartialEq for Value {
    fn eq(&self, other: &Value) -> bool {
        self.text == other.text && self.quoted == other.quoted
    }
}

impl fmt::Display for Value {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.quoted {
            write!(f, "\"{}\"", self.text)
        } else {
            write!(f, "{}", self.text)
        }
    }
}

pub fn parse_number(text: &str) -> Option<f64> {
    let trimmed = text.trim();
    if trimmed.is_empty() {
        return None;
    }
    let first = trimmed.as_bytes()[0];
    if !(first.is_ascii_digit() || first == b'-' || first == b'+' || first == b'.') {
        return None;
    }
    trimmed.parse::<f64>().ok().filter(|value| value.is_finite())
}

/// Rust's shortest digits that parse back to the same f64, in plain form, or
/// in exponent form for magnitudes below 1e-4 or from 1e15 up.
pub fn format_number(value: f64) -> String {
    if !value.is_finite() {
        return format!("{}", value);
    }
    let magnitude = value.abs();
    if magnitude != 0.0 && !(1e-4..1e15).contains(&magnitude) {
        return format!("{:e}", value);
    }
    let mut plain = format!("{}", value);
    if !plain.contains('.') {
        plain.push_str(".0");
    }
    plain
}

#[derive(Clone, Debug)]
pub struct Simple {
    pub name: String,
    pub value: Value,
    pub line: usize,
    pub column: usize,
}

#[derive(Clone, Debug)]
pub struct Complex {
    pub name: String,
    pub values: Vec<Value>,
    pub line: usize,
    pub column: usize,
}

// Equality ignores source lines, so a rewritten library equals the one it came from.
impl PartialEq for Simple {
    fn eq(&self, other: &Simple) -> bool {
        self.name == other.name && self.value == other.value
    }
}

impl PartialEq for Complex {
    fn eq(&self, other: &Complex) -> bool {
        self.name == other.name && self.values == other.values
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Item {
    Simple(Simple),
    Complex(Complex),
    Group(Group),
}

/// A Liberty group such as library, cell, pin or timing, with its items in file order.
#[derive(Clone, Debug)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Value>,
    pub items: Vec<Item>,
    pub line: usize,
    pub column: usize,
}

impl PartialEq for Group {
    fn eq(&self, other: &Group) -> bool {
        self.kind == other.kind && self.args == other.args && self.items == other.items
    }
}

impl Group {
    pub fn new(kind: &str, args: Vec<Value>) -> Group {
        Group { kind: kind.to_string(), args, items: Vec::new(), line: 0, column: 0 }
    }

    /// First argument, the group's name where it has one.
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(|value| value.text.as_str())
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn all_groups(&self) -> impl Iterator<Item = &Group> {
        self.items.iter().filter_map(|item| match item {
            Item::Group(group) => Some(group),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.all_groups().find(|group| group.kind == kind && group.name() == Some(name))
    }

    pub fn group_mut(&mut self, kind: &str, name: &str) -> Option<&mut Group> {
        self.items.iter_mut().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name() == Some(name) => Some(group),
            _ => None,
        })
    }

    pub fn simple(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Simple(simple) if simple.name == name => Some(&simple.value),
            _ => None,
        })
    }

    pub fn complexes<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Complex> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Complex(complex) if complex.name == name => Some(complex),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&Complex> {
        self.items.iter().find_map(|item| match item {
            Item::Complex(complex) if complex.name == name => Some(complex),
            _ => None,
        })
    }

    /// Replaces the first simple attribute of that name, or appends one.
    pub fn set_simple(&mut self, name: &str, value: Value) {
        for item in self.items.iter_mut() {
            if let Item::Simple(simple) = item {
                if simple.name == name {
                    simple.value = value;
                    return;
                }
            }
        }
        self.push_simple(name, value);
    }

    pub fn push_simple(&mut self, name: &str, value: Value) {
        self.items.push(Item::Simple(Simple { name: name.to_string(), value, line: 0, column: 0 }));
    }

    pub fn push_complex(&mut self, name: &str, values: Vec<Value>) {
        self.items.push(Item::Complex(Complex { name: name.to_string(), values, line: 0, column: 0 }));
    }

    pub fn push_group(&mut self, group: Group) {
        self.items.push(Item::Group(group));
    }

    pub fn retain_items<F: FnMut(&Item) -> bool>(&mut self, keep: F) {
        self.items.retain(keep);
    }
}
