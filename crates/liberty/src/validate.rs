use crate::ast::{parse_number, Complex, Group, Item, Value};
use crate::parse::ParseError;

/// Checks what the grammar alone lets through: the library's unit strings and
/// the shape of every table against its index. The first fault is returned
/// with the file, line and column of the value at fault.
pub fn validate(library: &Group, file: &str) -> Result<(), ParseError> {
    let checker = Checker { library, file };
    checker.units()?;
    checker.cells()?;
    checker.tables(library)
}

struct Checker<'a> {
    library: &'a Group,
    file: &'a str,
}

// CELLS

impl Checker<'_> {
    /// A cell name that stands twice leaves every reader to pick one of the two.
    fn cells(&self) -> Result<(), ParseError> {
        let mut seen: Vec<(&str, usize)> = Vec::new();
        for cell in self.library.groups("cell") {
            let Some(name) = cell.name() else { continue };
            if let Some((_, line)) = seen.iter().find(|(other, _)| *other == name) {
                return Err(ParseError {
                    file: self.file.to_string(),
                    line: cell.line,
                    column: cell.column,
                    message: format!("cell {} stands twice (first at line {})", name, line),
                });
            }
            seen.push((name, cell.line));
        }
        Ok(())
    }
}

// UNITS

const PREFIXES: &[&str] = &["", "f", "p", "n", "u", "m", "k"];

// Base unit of each library unit attribute
const UNIT_ATTRIBUTES: &[(&str, &str)] = &[
    ("time_unit", "s"),
    ("voltage_unit", "V"),
    ("current_unit", "A"),
    ("pulling_resistance_unit", "ohm"),
    ("leakage_power_unit", "W"),
];

/// A multiplier of 1, 10 or 100, an SI prefix and the base unit, such as `1ns` or `1kohm`.
pub fn known_unit(text: &str, base: &str) -> bool {
    let Some(split) = text.find(|c: char| !c.is_ascii_digit()) else { return false };
    let (multiplier, rest) = text.split_at(split);
    if !matches!(multiplier, "1" | "10" | "100") {
        return false;
    }
    PREFIXES.iter().any(|prefix| rest.strip_prefix(prefix) == Some(base))
}

impl<'a> Checker<'a> {
    fn error(&self, line: usize, column: usize, message: String) -> ParseError {
        ParseError { file: self.file.to_string(), line, column, message }
    }

    fn at_value(&self, value: &Value, message: String) -> ParseError {
        self.error(value.line, value.column, message)
    }

    fn units(&self) -> Result<(), ParseError> {
        for item in &self.library.items {
            match item {
                Item::Simple(simple) => {
                    let Some((_, base)) = UNIT_ATTRIBUTES.iter().find(|(name, _)| *name == simple.name)
                    else {
                        continue;
                    };
                    if !known_unit(&simple.value.text, base) {
                        return Err(self.at_value(
                            &simple.value,
                            format!(
                                "unknown unit '{}' for {} (expected 1, 10 or 100, a prefix and '{}', such as 1n{})",
                                simple.value.text, simple.name, base, base
                            ),
                        ));
                    }
                }
                Item::Complex(complex) if complex.name == "capacitive_load_unit" => {
                    self.load_unit(complex)?;
                }
                _ => {}
            }
        }
        Ok(())
    }

    fn load_unit(&self, complex: &Complex) -> Result<(), ParseError> {
        let [size, unit] = complex.values.as_slice() else {
            return Err(self.error(
                complex.line,
                complex.column,
                format!(
                    "capacitive_load_unit has {} values, expected a number and a unit",
                    complex.values.len()
                ),
            ));
        };
        if !size.number.is_some_and(|number| number > 0.0) {
            return Err(self.at_value(
                size,
                format!("capacitive_load_unit size '{}' is not a positive number", size.text),
            ));
        }
        if !matches!(unit.text.as_str(), "ff" | "pf") {
            return Err(self.at_value(
                unit,
                format!("unknown unit '{}' for capacitive_load_unit (expected ff or pf)", unit.text),
            ));
        }
        Ok(())
    }

    // TABLES

    fn tables(&self, group: &Group) -> Result<(), ParseError> {
        for item in &group.items {
            if let Item::Group(child) = item {
                if !child.kind.ends_with("_template") && child.complex("values").is_some() {
                    self.table(child)?;
                }
                self.tables(child)?;
            }
        }
        Ok(())
    }

    fn template(&self, table: &Group) -> Result<Option<&'a Group>, ParseError> {
        let Some(name) = table.args.first() else {
            return Err(self.error(
                table.line,
                table.column,
                format!("table {} names no template", table.kind),
            ));
        };
        if name.text == "scalar" {
            return Ok(None);
        }
        let mut found = self
            .library
            .all_groups()
            .filter(|group| group.kind.ends_with("_template") && group.name() == Some(name.text.as_str()));
        let template = found.next().ok_or_else(|| {
            self.at_value(name, format!("table template '{}' is not defined in the library", name.text))
        })?;
        if let Some(again) = found.next() {
            return Err(self.at_value(
                name,
                format!(
                    "table template '{}' is defined twice (lines {} and {})",
                    name.text, template.line, again.line
                ),
            ));
        }
        Ok(Some(template))
    }

    fn numbers(&self, value: &Value, what: &str) -> Result<usize, ParseError> {
        let mut count = 0;
        for entry in value.text.split(',') {
            let entry = entry.trim();
            if parse_number(entry).is_none() {
                return Err(self.at_value(value, format!("{} entry '{}' is not a number", what, entry)));
            }
            count += 1;
        }
        Ok(count)
    }

    /// Length of index_N, from the table or else from its template.
    fn index(&self, table: &Group, template: &Group, number: usize) -> Result<Option<(usize, String)>, ParseError> {
        let name = format!("index_{}", number);
        for (owner, place) in [(table, "table"), (template, "template")] {
            let mut found = owner.complexes(&name);
            let Some(complex) = found.next() else { continue };
            if let Some(again) = found.next() {
                return Err(self.error(
                    again.line,
                    again.column,
                    format!("{} given twice in {} (first at line {})", name, owner.kind, complex.line),
                ));
            }
            let [value] = complex.values.as_slice() else {
                return Err(self.error(
                    complex.line,
                    complex.column,
                    format!("{} has {} strings, expected one", name, complex.values.len()),
                ));
            };
            let length = self.numbers(value, &name)?;
            return Ok(Some((length, format!("{} of the {} at line {}", name, place, complex.line))));
        }
        Ok(None)
    }

    fn table(&self, table: &Group) -> Result<(), ParseError> {
        let mut found = table.complexes("values");
        let values = found.next().expect("caller saw values");
        if let Some(again) = found.next() {
            return Err(self.error(
                again.line,
                again.column,
                format!("values given twice in {} (first at line {})", table.kind, values.line),
            ));
        }
        for row in &values.values {
            self.numbers(row, "values")?;
        }

        let Some(template) = self.template(table)? else {
            let entries: usize = values.values.iter().map(|row| row.text.split(',').count()).sum();
            if values.values.len() != 1 || entries != 1 {
                return Err(self.error(
                    values.line,
                    values.column,
                    format!("scalar table {} must hold exactly one value, found {}", table.kind, entries),
                ));
            }
            return Ok(());
        };

        let mut indexes = Vec::new();
        while let Some(index) = self.index(table, template, indexes.len() + 1)? {
            indexes.push(index);
        }
        if indexes.is_empty() {
            return Err(self.error(
                table.line,
                table.column,
                format!(
                    "table {} has no index_1 here or in template '{}'",
                    table.kind, table.args[0].text
                ),
            ));
        }

        // A row for each combination of all indexes but the last (CCS noise vectors have four)
        let lengths: Vec<usize> = indexes.iter().map(|(length, _)| *length).collect();
        // The product saturates: with many long indexes it would otherwise
        // overflow, a panic in a debug build and a wrap to 0 rows in release.
        let rows = lengths[..lengths.len() - 1].iter().fold(1usize, |rows, length| rows.saturating_mul(*length));
        if values.values.len() != rows {
            let message = match indexes.len() {
                1 => format!(
                    "values of the one-dimensional {} must be one string, found {}",
                    table.kind,
                    values.values.len()
                ),
                2 => format!(
                    "{} has {} value rows, {} has {} entries",
                    table.kind,
                    values.values.len(),
                    indexes[0].1,
                    rows
                ),
                count => format!(
                    "{} has {} value rows, expected {} (the product of index_1 to index_{})",
                    table.kind,
                    values.values.len(),
                    rows,
                    count - 1
                ),
            };
            return Err(self.error(values.line, values.column, message));
        }
        let (length, source) = indexes.last().expect("not empty");
        for (number, row) in values.values.iter().enumerate() {
            let entries = row.text.split(',').count();
            if entries != *length {
                return Err(self.at_value(
                    row,
                    format!(
                        "values row {} of {} has {} entries, {} has {}",
                        number + 1,
                        table.kind,
                        entries,
                        source,
                        length
                    ),
                ));
            }
        }
        Ok(())
    }
}
