use anyhow::{anyhow, bail, Context};

use crate::ast::{parse_number, Group, Item, Value};

/// One step of an edit path: `kind`, `kind(args)`, each with optional
/// selectors `[N]` (1-based), `[*]` (every match) or `[attribute=value]`.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub kind: String,
    pub args: Option<Vec<String>>,
    pub selectors: Vec<Selector>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Selector {
    Ordinal(usize),
    Every,
    Attribute(String, String),
}

/// A path such as `cell(sky130_fd_io__top_gpiov2)/pin(PAD)/capacitance`,
/// taken from inside the library group.
#[derive(Clone, Debug, PartialEq)]
pub struct EditPath {
    pub text: String,
    pub steps: Vec<Step>,
}

// PATH TEXT

/// Splits at `separator` where it is outside parentheses, brackets and quotes.
fn split_outside(text: &str, separator: char, first_only: bool) -> anyhow::Result<Vec<String>> {
    let mut parts = Vec::new();
    let mut current = String::new();
    let mut depth: i32 = 0;
    let mut quoted = false;
    for character in text.chars() {
        match character {
            '"' => quoted = !quoted,
            '(' | '[' if !quoted => depth += 1,
            ')' | ']' if !quoted => {
                depth -= 1;
                if depth < 0 {
                    bail!("'{}' has an unmatched '{}'", text, character);
                }
            }
            _ => {}
        }
        let split_done = first_only && !parts.is_empty();
        if character == separator && depth == 0 && !quoted && !split_done {
            parts.push(std::mem::take(&mut current));
        } else {
            current.push(character);
        }
    }
    if depth != 0 {
        bail!("'{}' has an unclosed '(' or '['", text);
    }
    if quoted {
        bail!("'{}' has an unterminated string", text);
    }
    parts.push(current);
    Ok(parts)
}

fn unquote(text: &str) -> &str {
    let text = text.trim();
    text.strip_prefix('"').and_then(|rest| rest.strip_suffix('"')).unwrap_or(text)
}

fn parse_step(text: &str, path: &str) -> anyhow::Result<Step> {
    let text = text.trim();
    let kind_end = text.find(['(', '[']).unwrap_or(text.len());
    let kind = text[..kind_end].trim().to_string();
    if kind.is_empty() || !kind.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("path {}: step '{}' does not start with a group or attribute name", path, text);
    }
    let mut rest = &text[kind_end..];
    let mut args = None;
    if rest.starts_with('(') {
        let close = rest.find(')').ok_or_else(|| anyhow!("path {}: step '{}' has no ')'", path, text))?;
        let inner = &rest[1..close];
        let list: Vec<String> = if inner.trim().is_empty() {
            Vec::new()
        } else {
            split_outside(inner, ',', false)?.iter().map(|arg| unquote(arg).to_string()).collect()
        };
        args = Some(list);
        rest = &rest[close + 1..];
    }
    let mut selectors = Vec::new();
    while !rest.is_empty() {
        if !rest.starts_with('[') {
            bail!("path {}: unexpected '{}' in step '{}'", path, rest, text);
        }
        let (mut quoted, mut depth) = (false, 0);
        let close = rest
            .char_indices()
            .find(|(_, c)| {
                match c {
                    '"' => quoted = !quoted,
                    '[' if !quoted => depth += 1,
                    ']' if !quoted => depth -= 1,
                    _ => {}
                }
                depth == 0
            })
            .map(|(index, _)| index)
            .ok_or_else(|| anyhow!("path {}: step '{}' has no ']'", path, text))?;
        let inner = rest[1..close].trim();
        let selector = if inner == "*" {
            Selector::Every
        } else if let Some((name, value)) = inner.split_once('=') {
            Selector::Attribute(name.trim().to_string(), unquote(value).to_string())
        } else {
            let ordinal: usize = inner
                .parse()
                .ok()
                .filter(|number| *number > 0)
                .ok_or_else(|| anyhow!("path {}: selector '[{}]' is not a count from 1, '*' or name=value", path, inner))?;
            Selector::Ordinal(ordinal)
        };
        selectors.push(selector);
        rest = &rest[close + 1..];
    }
    Ok(Step { kind, args, selectors })
}

impl EditPath {
    pub fn parse(text: &str) -> anyhow::Result<EditPath> {
        if text.trim().is_empty() {
            bail!("empty path");
        }
        let steps = split_outside(text, '/', false)?
            .iter()
            .map(|step| parse_step(step, text))
            .collect::<anyhow::Result<Vec<Step>>>()?;
        Ok(EditPath { text: text.to_string(), steps })
    }
}

// MATCHING

fn group_matches(group: &Group, step: &Step) -> bool {
    if group.kind != step.kind {
        return false;
    }
    match &step.args {
        None => true,
        Some(args) => {
            group.args.len() == args.len()
                && group.args.iter().zip(args).all(|(value, wanted)| value.text == *wanted)
        }
    }
}

/// Selectors compare without blanks, so `[when=!OE_N&DM[2]]` finds `!OE_N & DM[2]`.
fn squeeze(text: &str) -> String {
    text.chars().filter(|c| !c.is_whitespace()).collect()
}

fn attribute_text(group: &Group, name: &str) -> Option<String> {
    group.simple(name).map(|value| value.text.clone())
}

/// Positions in `items` that the step picks, after its selectors.
fn pick(items: &[Item], step: &Step, groups_only: bool, path: &str) -> anyhow::Result<Vec<usize>> {
    let mut found: Vec<usize> = items
        .iter()
        .enumerate()
        .filter(|(_, item)| match item {
            Item::Group(group) => group_matches(group, step),
            Item::Simple(simple) => !groups_only && step.args.is_none() && simple.name == step.kind,
            Item::Complex(complex) => !groups_only && step.args.is_none() && complex.name == step.kind,
        })
        .map(|(index, _)| index)
        .collect();
    let mut every = false;
    for selector in &step.selectors {
        match selector {
            Selector::Attribute(name, value) => found.retain(|index| match &items[*index] {
                Item::Group(group) => attribute_text(group, name).is_some_and(|text| squeeze(&text) == squeeze(value)),
                _ => false,
            }),
            Selector::Ordinal(ordinal) => {
                let chosen = *found.get(ordinal - 1).ok_or_else(|| {
                    anyhow!("path {}: '{}' has {} matches, no number {}", path, step.kind, found.len(), ordinal)
                })?;
                found = vec![chosen];
            }
            Selector::Every => every = true,
        }
    }
    if found.len() > 1 && !every {
        bail!(
            "path {}: '{}' matches {} items; pick one with [N] or [attribute=value], or all with [*]",
            path,
            step.kind,
            found.len()
        );
    }
    Ok(found)
}

/// The group that the path's steps before the last one lead to.
fn parent_mut<'a>(library: &'a mut Group, path: &EditPath) -> anyhow::Result<&'a mut Group> {
    let mut group = library;
    for step in &path.steps[..path.steps.len() - 1] {
        let found = pick(&group.items, step, true, &path.text)?;
        let [index] = found.as_slice() else {
            if found.is_empty() {
                bail!("path {}: no group matches '{}' in {}", path.text, step_text(step), label(group));
            }
            bail!("path {}: [*] may only be used on the last step", path.text);
        };
        group = match &mut group.items[*index] {
            Item::Group(child) => child,
            _ => unreachable!("pick returned a group"),
        };
    }
    Ok(group)
}

fn step_text(step: &Step) -> String {
    match &step.args {
        Some(args) => format!("{}({})", step.kind, args.join(",")),
        None => step.kind.clone(),
    }
}

fn label(group: &Group) -> String {
    format!("{}({})", group.kind, group.args.iter().map(|value| value.text.as_str()).collect::<Vec<_>>().join(","))
}

// VALUES

/// A value as given on the command line. A number is printed again in a
/// form that re-parses to the same f64; quotes make a string.
fn new_value(text: &str, was_quoted: Option<bool>) -> anyhow::Result<Value> {
    let trimmed = text.trim();
    if trimmed.len() >= 2 && trimmed.starts_with('"') && trimmed.ends_with('"') {
        let inner = &trimmed[1..trimmed.len() - 1];
        if inner.contains('"') {
            bail!("value '{}' has a stray quote", trimmed);
        }
        return Ok(Value::quoted(inner));
    }
    if trimmed.is_empty() {
        bail!("empty value");
    }
    if trimmed.contains('"') {
        bail!("value '{}' has a stray quote", trimmed);
    }
    let mut value = match parse_number(trimmed) {
        // a whole number keeps its text, which reads back exactly below 2^53
        Some(number) if is_whole(trimmed) && number.abs() < 9.007e15 => Value::word(trimmed),
        Some(number) => Value::number(number),
        None if trimmed.parse::<f64>().is_ok() => bail!("value '{}' is not a finite number", trimmed),
        None => Value::word(trimmed),
    };
    // keep the quoting of the value replaced where the text can stand bare, or quote a new value that is not one word
    value.quoted = match was_quoted {
        Some(quoted) => quoted || !bare_word(trimmed),
        None => !trimmed.chars().all(|c| c.is_ascii_alphanumeric() || "._-+".contains(c)),
    };
    Ok(value)
}

fn is_whole(text: &str) -> bool {
    let digits = text.strip_prefix(['-', '+']).unwrap_or(text);
    !digits.is_empty() && digits.bytes().all(|byte| byte.is_ascii_digit())
}

/// Text the reader takes back as one unquoted value. Blanks, punctuation and
/// comment starts would split it, so a bare value replaced by such text is quoted.
fn bare_word(text: &str) -> bool {
    !text.contains(|c: char| c.is_whitespace() || "(){}:;,\\".contains(c))
        && !text.contains("/*")
        && !text.contains("//")
}

fn new_values(text: &str, old: Option<&[Value]>) -> anyhow::Result<Vec<Value>> {
    let inner = text.trim();
    let inner = &inner[1..inner.len() - 1];
    if inner.trim().is_empty() {
        return Ok(Vec::new());
    }
    split_outside(inner, ',', false)?
        .iter()
        .enumerate()
        .map(|(index, part)| {
            let was_quoted = old.and_then(|values| values.get(index)).map(|value| value.quoted);
            new_value(part, was_quoted)
        })
        .collect()
}

// EDITS

/// Attributes whose value is a number greater than zero.
const POSITIVE: [&str; 6] = ["capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance", "max_transition"];
/// Attributes whose value is a number.
const NUMERIC: [&str; 8] = ["nom_process", "nom_temperature", "nom_voltage", "process", "temperature", "voltage", "max_fanout", "fanout_load"];

/// Refuses a value that does not parse as its attribute's kind.
fn check_kind(attribute: &str, value: &str) -> anyhow::Result<()> {
    let positive = POSITIVE.contains(&attribute);
    if !positive && !NUMERIC.contains(&attribute) {
        return Ok(());
    }
    let number = parse_number(value.trim()).filter(|number| number.is_finite());
    match number {
        None if value.trim().parse::<f64>().is_ok() => bail!("{} takes a number, and '{}' is not a finite number", attribute, value.trim()),
        None => bail!("{} takes a number, and '{}' is not one", attribute, value.trim()),
        Some(number) if positive && number <= 0.0 => bail!("{} must be greater than zero, not {}", attribute, value.trim()),
        Some(_) => Ok(()),
    }
}

/// Sets the attribute that the path names, or adds it to its group where
/// the group has none of that name. VALUE in parentheses sets a complex attribute.
pub fn set(library: &mut Group, path: &EditPath, value: &str) -> anyhow::Result<()> {
    let last = path.steps.last().expect("a parsed path has steps");
    if last.args.is_some() {
        bail!("path {}: --set changes attributes, and '{}' names a group", path.text, step_text(last));
    }
    let parent = parent_mut(library, path)?;
    let found = pick(&parent.items, last, false, &path.text)?;
    let complex = value.trim().starts_with('(') && value.trim().ends_with(')');
    if !complex {
        check_kind(&last.kind, value).with_context(|| format!("path {}", path.text))?;
    }
    if found.is_empty() {
        // Refuse rather than append: a selector that filters out every match names nothing.
        if !last.selectors.is_empty() {
            bail!("path {}: nothing matches '{}' in {}", path.text, step_text(last), label(parent));
        }
        if complex {
            parent.push_complex(&last.kind, new_values(value, None)?);
        } else {
            parent.push_simple(&last.kind, new_value(value, None)?);
        }
        return Ok(());
    }
    for index in found {
        match &mut parent.items[index] {
            Item::Simple(simple) if !complex => simple.value = new_value(value, Some(simple.value.quoted))?,
            Item::Complex(attribute) if complex => attribute.values = new_values(value, Some(&attribute.values))?,
            Item::Simple(_) => bail!("path {}: '{}' is a simple attribute; give a value without parentheses", path.text, last.kind),
            Item::Complex(_) => bail!("path {}: '{}' is a complex attribute; give its values in parentheses", path.text, last.kind),
            Item::Group(_) => bail!("path {}: --set changes attributes, and '{}' is a group", path.text, last.kind),
        }
    }
    Ok(())
}

/// Deletes the attributes or groups that the path names; a path that names nothing is an error.
pub fn delete(library: &mut Group, path: &EditPath) -> anyhow::Result<usize> {
    let last = path.steps.last().expect("a parsed path has steps");
    let parent = parent_mut(library, path)?;
    let found = pick(&parent.items, last, false, &path.text)?;
    if found.is_empty() {
        bail!("path {}: nothing matches '{}' in {}", path.text, step_text(last), label(parent));
    }
    let mut position = 0;
    parent.items.retain(|_| {
        let keep = !found.contains(&position);
        position += 1;
        keep
    });
    Ok(found.len())
}

/// Splits `PATH=VALUE` at the first '=' outside brackets and quotes.
pub fn split_assignment(text: &str) -> anyhow::Result<(EditPath, String)> {
    let parts = split_outside(text, '=', true).with_context(|| format!("--set {}", text))?;
    let [path, value] = parts.as_slice() else {
        bail!("--set {}: expected PATH=VALUE", text);
    };
    Ok((EditPath::parse(path)?, value.clone()))
}
