use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Result};

/// Length of a `{name}` field starting at `text[0] == '{'`, braces included.
fn field_at(text: &str) -> Option<usize> {
    let bytes = text.as_bytes();
    let first = *bytes.get(1)?;
    if !(first.is_ascii_lowercase() || first == b'_') {
        return None;
    }
    let mut end = 2;
    while let Some(&byte) = bytes.get(end) {
        if byte == b'}' {
            return Some(end + 1);
        }
        if !(byte.is_ascii_lowercase() || byte.is_ascii_digit() || byte == b'_') {
            return None;
        }
        end += 1;
    }
    None
}

/// Replaces every `{name}` field (name = `[a-z_][a-z0-9_]*`) with its value.
/// Values are inserted as they are and never scanned again.
pub fn fill(template: &str, fields: &BTreeMap<String, String>) -> Result<String> {
    let mut output = String::with_capacity(template.len());
    let mut missing = BTreeSet::new();
    let mut used = BTreeSet::new();
    let mut rest = template;

    while let Some(open) = rest.find('{') {
        output.push_str(&rest[..open]);
        rest = &rest[open..];
        match field_at(rest) {
            Some(length) => {
                let name = &rest[1..length - 1];
                match fields.get(name) {
                    Some(value) => {
                        output.push_str(value);
                        used.insert(name);
                    }
                    None => {
                        missing.insert(name.to_string());
                    }
                }
                rest = &rest[length..];
            }
            None => {
                output.push('{');
                rest = &rest[1..];
            }
        }
    }
    output.push_str(rest);

    let unused: Vec<&str> = fields
        .keys()
        .map(String::as_str)
        .filter(|name| !used.contains(name))
        .collect();
    let mut problems = Vec::new();
    if !missing.is_empty() {
        let names: Vec<&str> = missing.iter().map(String::as_str).collect();
        problems.push(format!(
            "template fields with no value: {}",
            names.join(", ")
        ));
    }
    if !unused.is_empty() {
        problems.push(format!(
            "values that the template never uses: {}",
            unused.join(", ")
        ));
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("; "));
    }
    Ok(output)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, &str)]) -> BTreeMap<String, String> {
        pairs
            .iter()
            .map(|(name, value)| (name.to_string(), value.to_string()))
            .collect()
    }

    #[test]
    fn fills_every_field() {
        let text = fill(
            "Vdd vdd 0 {vdd}\nCload pad 0 {c_load}p\n.tran {step} {stop}\n* {vdd}\n",
            &values(&[
                ("vdd", "1.8"),
                ("c_load", "5"),
                ("step", "1p"),
                ("stop", "20n"),
            ]),
        )
        .unwrap();
        assert_eq!(text, "Vdd vdd 0 1.8\nCload pad 0 5p\n.tran 1p 20n\n* 1.8\n");
    }

    #[test]
    fn leaves_other_braces_alone() {
        let template = "R1 a b {2*r} {R} {} {_x {9a} {a-b} {a b} {a\n.param r={r_top}";
        let text = fill(template, &values(&[("_x", "never"), ("r_top", "1k")]));
        let message = text.unwrap_err().to_string();
        assert!(message.contains("_x"), "{message}");

        let text = fill(template, &values(&[("r_top", "1k")])).unwrap();
        assert_eq!(
            text,
            "R1 a b {2*r} {R} {} {_x {9a} {a-b} {a b} {a\n.param r=1k"
        );
    }

    #[test]
    fn nested_open_brace_starts_a_field() {
        let text = fill("{{vdd}}", &values(&[("vdd", "3.3")])).unwrap();
        assert_eq!(text, "{3.3}");
    }

    #[test]
    fn values_are_not_rescanned() {
        let text = fill("{a} {b}", &values(&[("a", "{b}"), ("b", "x")])).unwrap();
        assert_eq!(text, "{b} x");
    }

    #[test]
    fn missing_value_is_named() {
        let error = fill("{vdd} {vss} {temp}", &values(&[("vdd", "1.8")])).unwrap_err();
        let message = error.to_string();
        assert!(
            message.contains("temp") && message.contains("vss"),
            "{message}"
        );
        assert!(!message.contains("vdd"), "{message}");
    }

    #[test]
    fn unused_value_is_named() {
        let error = fill("{vdd}", &values(&[("vdd", "1.8"), ("vdd_io", "3.3")])).unwrap_err();
        assert!(error.to_string().contains("vdd_io"), "{error}");
    }

    #[test]
    fn misspelt_field_fails_both_ways() {
        let error = fill("{c_laod}", &values(&[("c_load", "5p")])).unwrap_err();
        let message = error.to_string();
        assert!(message.contains("no value: c_laod"), "{message}");
        assert!(message.contains("never uses: c_load"), "{message}");
    }

    #[test]
    fn empty_template_with_no_values() {
        assert_eq!(fill("", &BTreeMap::new()).unwrap(), "");
        assert!(fill("", &values(&[("a", "1")])).is_err());
    }
}
