use anyhow::{anyhow, bail, Context};

use crate::ast::{format_number, parse_number, Complex, Group, Value};

/// A lookup table with values[i][j] at (index_1[i], index_2[j]).
///
/// A one-dimensional table has index_2 empty and one single-entry row per
/// index_1 point. A scalar table has both indexes empty and one 1x1 value.
#[derive(Clone, Debug, PartialEq, serde::Serialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn is_scalar(&self) -> bool {
        self.index_1.is_empty() && self.index_2.is_empty()
    }

    /// Checks that the values match the indexes and that each index rises.
    pub fn check_shape(&self) -> anyhow::Result<()> {
        check_rising("index_1", &self.index_1)?;
        check_rising("index_2", &self.index_2)?;
        if self.index_1.is_empty() && !self.index_2.is_empty() {
            bail!("table has index_2 but no index_1");
        }
        let rows = self.index_1.len().max(1);
        let columns = self.index_2.len().max(1);
        if self.values.len() != rows {
            bail!("table has {} value rows, expected {}", self.values.len(), rows);
        }
        for (number, row) in self.values.iter().enumerate() {
            if row.len() != columns {
                bail!(
                    "table value row {} has {} entries, expected {}",
                    number + 1,
                    row.len(),
                    columns
                );
            }
        }
        Ok(())
    }
}

fn check_rising(name: &str, index: &[f64]) -> anyhow::Result<()> {
    for pair in index.windows(2) {
        if pair[1] <= pair[0] {
            bail!(
                "{} is not strictly rising ({} then {})",
                name,
                format_number(pair[0]),
                format_number(pair[1])
            );
        }
    }
    Ok(())
}

// READ

fn split_numbers(value: &Value, attribute: &str, line: usize) -> anyhow::Result<Vec<f64>> {
    let mut numbers = Vec::new();
    for entry in value.text.split(',') {
        let entry = entry.trim();
        let number = parse_number(entry).ok_or_else(|| {
            anyhow!("line {}: {} entry '{}' is not a number", line, attribute, entry)
        })?;
        numbers.push(number);
    }
    Ok(numbers)
}

fn single_complex<'a>(group: &'a Group, name: &'a str) -> anyhow::Result<Option<&'a Complex>> {
    let found: Vec<&Complex> = group.complexes(name).collect();
    match found.as_slice() {
        [] => Ok(None),
        [only] => Ok(Some(*only)),
        [first, second, ..] => bail!(
            "line {}: {} given twice in {} (first at line {})",
            second.line,
            name,
            group.kind,
            first.line
        ),
    }
}

fn read_index(complex: &Complex) -> anyhow::Result<Vec<f64>> {
    if complex.values.len() != 1 {
        bail!(
            "line {}: {} has {} strings, expected one",
            complex.line,
            complex.name,
            complex.values.len()
        );
    }
    let index = split_numbers(&complex.values[0], &complex.name, complex.line)?;
    check_rising(&complex.name, &index).with_context(|| format!("line {}", complex.line))?;
    Ok(index)
}

fn find_template<'a>(library: &'a Group, name: &str, line: usize) -> anyhow::Result<&'a Group> {
    let mut matches = library
        .all_groups()
        .filter(|group| group.kind.ends_with("_template") && group.name() == Some(name));
    let template = matches.next().ok_or_else(|| {
        anyhow!("line {}: table template '{}' is not defined in the library", line, name)
    })?;
    if let Some(other) = matches.next() {
        bail!(
            "line {}: table template '{}' is defined twice (lines {} and {})",
            line,
            name,
            template.line,
            other.line
        );
    }
    Ok(template)
}

fn template_name(template: &Group) -> String {
    match template.name() {
        Some(name) => format!("'{}'", name),
        None => "without a name".to_string(),
    }
}

/// Index from the table group, else from its template; None where neither
/// has it and the template declares no such variable.
fn index_for(group: &Group, template: &Group, number: usize) -> anyhow::Result<Option<Vec<f64>>> {
    let name = format!("index_{}", number);
    if let Some(complex) = single_complex(group, &name)? {
        return Ok(Some(read_index(complex)?));
    }
    if let Some(complex) = single_complex(template, &name)? {
        return Ok(Some(read_index(complex)?));
    }
    let variable = format!("variable_{}", number);
    if template.simple(&variable).is_some() {
        bail!(
            "line {}: {} has no {} and template {} (line {}) declares {} without one",
            group.line,
            group.kind,
            name,
            template_name(template),
            template.line,
            variable
        );
    }
    Ok(None)
}

pub fn table_from_group(group: &Group, library: &Group) -> anyhow::Result<Table> {
    let template_name = group.name().ok_or_else(|| {
        anyhow!("line {}: table group {} names no template", group.line, group.kind)
    })?;
    let values = single_complex(group, "values")?
        .ok_or_else(|| anyhow!("line {}: table group {} has no values", group.line, group.kind))?;
    let rows: Vec<Vec<f64>> = values
        .values
        .iter()
        .map(|row| split_numbers(row, "values", values.line))
        .collect::<anyhow::Result<_>>()?;

    // scalar
    if template_name == "scalar" {
        if let Some(index) = group.complexes("index_1").chain(group.complexes("index_2")).next() {
            bail!("line {}: scalar table {} must not have {}", index.line, group.kind, index.name);
        }
        if rows.len() != 1 || rows[0].len() != 1 {
            bail!("line {}: scalar table {} must hold exactly one value", values.line, group.kind);
        }
        return Ok(Table { index_1: Vec::new(), index_2: Vec::new(), values: rows });
    }

    let template = find_template(library, template_name, group.line)?;
    if group.complex("index_3").is_some()
        || template.complex("index_3").is_some()
        || template.simple("variable_3").is_some()
    {
        bail!(
            "line {}: {} is a three-dimensional table, which is not supported",
            group.line,
            group.kind
        );
    }
    let (index_1, index_2) = match (index_for(group, template, 1)?, index_for(group, template, 2)?) {
        (Some(first), Some(second)) => (first, second),
        (Some(first), None) => (first, Vec::new()),
        (None, _) => bail!(
            "line {}: {} has no index_1 here or in template '{}'",
            group.line,
            group.kind,
            template_name
        ),
    };

    // one dimension
    if index_2.is_empty() {
        let lengths: Vec<usize> = rows.iter().map(Vec::len).collect();
        if lengths != [index_1.len()] {
            bail!(
                "line {}: {} values must be one row of {} entries to match index_1, found row lengths {:?}",
                values.line,
                group.kind,
                index_1.len(),
                lengths
            );
        }
        let column = rows[0].iter().map(|value| vec![*value]).collect();
        return Ok(Table { index_1, index_2, values: column });
    }

    // two dimensions
    if rows.len() != index_1.len() {
        bail!(
            "line {}: {} has {} value rows, index_1 has {} entries",
            values.line,
            group.kind,
            rows.len(),
            index_1.len()
        );
    }
    for (number, row) in rows.iter().enumerate() {
        if row.len() != index_2.len() {
            bail!(
                "line {}: {} value row {} has {} entries, index_2 has {}",
                values.line,
                group.kind,
                number + 1,
                row.len(),
                index_2.len()
            );
        }
    }
    Ok(Table { index_1, index_2, values: rows })
}

// WRITE

fn number_list(numbers: &[f64]) -> Value {
    let text: Vec<String> = numbers.iter().map(|number| format_number(*number)).collect();
    Value::quoted(&text.join(", "))
}

/// Panics on a table whose shape is inconsistent, because writing it would
/// give a library that no reader accepts.
pub fn table_to_group(kind: &str, template: &str, table: &Table) -> Group {
    if let Err(error) = table.check_shape() {
        panic!("cannot write {} ({}): {}", kind, template, error);
    }
    let argument =
        if template == "scalar" { Value::word(template) } else { Value::quoted(template) };
    let mut group = Group::new(kind, vec![argument]);
    if table.is_scalar() {
        group.push_complex("values", vec![number_list(&table.values[0])]);
        return group;
    }
    group.push_complex("index_1", vec![number_list(&table.index_1)]);
    if table.index_2.is_empty() {
        let column: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
        group.push_complex("values", vec![number_list(&column)]);
    } else {
        group.push_complex("index_2", vec![number_list(&table.index_2)]);
        group.push_complex("values", table.values.iter().map(|row| number_list(row)).collect());
    }
    group
}
