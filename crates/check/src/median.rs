use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use liberty::ast::Group;
use liberty::table::{table_from_group, Table};
use serde::{Deserialize, Serialize};

use crate::interp::{bilinear, inside};

/// Timing table kinds that hold a delay or a slew.
pub const DELAY_SLEW_TABLES: [&str; 10] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_propagation",
    "fall_propagation",
    "retaining_rise",
    "retaining_fall",
    "retain_rise_slew",
    "retain_fall_slew",
];

// BOUNDS

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct WiderBound {
    pub class: String,
    pub bound_pct: f64,
    pub reason: String,
}

/// Median bounds in percent: one plain bound and optional wider ones per arc class.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Bounds {
    bound_pct: f64,
    wider: Vec<WiderBound>,
}

impl Bounds {
    /// A wider bound must lie between the plain bound and twice it, carry a reason,
    /// and name a class RELATED_PIN:PIN:TIMING_TYPE only once.
    pub fn new(bound_pct: f64, wider: Vec<WiderBound>) -> Result<Bounds> {
        if !bound_pct.is_finite() || bound_pct <= 0.0 {
            bail!("bound_pct {} must be a positive number", bound_pct);
        }
        let ceiling = 2.0 * bound_pct;
        for (number, bound) in wider.iter().enumerate() {
            let parts: Vec<&str> = bound.class.split(':').collect();
            if parts.len() != 3 || parts.iter().any(|part| part.trim().is_empty()) {
                bail!("wider bound class '{}' is not RELATED_PIN:PIN:TIMING_TYPE", bound.class);
            }
            if !bound.bound_pct.is_finite() || bound.bound_pct > ceiling {
                bail!(
                    "wider bound {} % for class {} exceeds twice the plain bound ({} %)",
                    bound.bound_pct,
                    bound.class,
                    ceiling
                );
            }
            if bound.bound_pct < bound_pct {
                bail!(
                    "wider bound {} % for class {} is below the plain bound {} %",
                    bound.bound_pct,
                    bound.class,
                    bound_pct
                );
            }
            if bound.reason.trim().is_empty() {
                bail!("wider bound for class {} gives no reason", bound.class);
            }
            if wider[..number].iter().any(|earlier| earlier.class == bound.class) {
                bail!("class {} has more than one wider bound", bound.class);
            }
        }
        Ok(Bounds { bound_pct, wider })
    }

    pub fn bound_pct(&self) -> f64 {
        self.bound_pct
    }

    pub fn wider(&self) -> &[WiderBound] {
        &self.wider
    }

    pub fn for_class(&self, class: &str) -> f64 {
        self.wider
            .iter()
            .find(|bound| bound.class == class)
            .map_or(self.bound_pct, |bound| bound.bound_pct)
    }
}

pub fn load_bounds(path: &Path) -> Result<Bounds> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read bounds file {}", path.display()))?;
    parse_bounds(&text, &path.display().to_string())
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BoundsFile {
    bound_pct: f64,
    #[serde(default)]
    wider: Vec<WiderFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct WiderFile {
    class: String,
    bound_pct: f64,
    reason: String,
}

/// Reads a bounds file; Bounds::new refuses what the bounds themselves do not allow.
pub fn parse_bounds(text: &str, origin: &str) -> Result<Bounds> {
    let file: BoundsFile = toml::from_str(text).with_context(|| format!("{}: not a bounds file", origin))?;
    let wider = file
        .wider
        .into_iter()
        .map(|entry| WiderBound { class: entry.class, bound_pct: entry.bound_pct, reason: entry.reason })
        .collect();
    Bounds::new(file.bound_pct, wider).with_context(|| format!("{}: bounds refused", origin))
}

// REPORT

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct IndexPoint {
    pub variable: String,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct WorstEntry {
    pub when: Option<String>,
    pub point: Vec<IndexPoint>,
    pub ours: f64,
    pub kit: f64,
    pub error_pct: f64,
}

/// Result for one table kind of one arc class, over every `when` of that class.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct MedianRow {
    pub class: String,
    pub table: String,
    pub count: usize,
    pub median_pct: f64,
    pub bound_pct: f64,
    pub pass: bool,
    pub worst: WorstEntry,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct MedianReport {
    pub cell: String,
    pub pass: bool,
    pub rows: Vec<MedianRow>,
}

impl MedianReport {
    pub fn to_json(&self) -> Result<String> {
        serde_json::to_string_pretty(self).context("cannot serialise the kit-median report")
    }
}

impl fmt::Display for MedianReport {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        writeln!(formatter, "kit median, cell {}", self.cell)?;
        writeln!(
            formatter,
            "{:<32} {:<18} {:>6} {:>9} {:>8} {:>9}  {:<6} worst at",
            "class", "table", "count", "median %", "bound %", "worst %", "result"
        )?;
        for row in &self.rows {
            let point: Vec<String> = row
                .worst
                .point
                .iter()
                .map(|axis| format!("{}={}", axis.variable, axis.value))
                .collect();
            writeln!(
                formatter,
                "{:<32} {:<18} {:>6} {:>9.2} {:>8.2} {:>9.2}  {:<6} {}",
                row.class,
                row.table,
                row.count,
                row.median_pct,
                row.bound_pct,
                row.worst.error_pct,
                if row.pass { "pass" } else { "fail" },
                point.join(" ")
            )?;
        }
        write!(formatter, "{}", if self.pass { "PASS" } else { "FAIL" })
    }
}

/// Median of the values, the mean of the two middle ones for an even count.
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("median of no values");
    }
    if let Some(value) = values.iter().find(|value| !value.is_finite()) {
        bail!("median input holds {}", value);
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len().is_multiple_of(2) {
        Ok((sorted[middle - 1] + sorted[middle]) / 2.0)
    } else {
        Ok(sorted[middle])
    }
}

// COMPARISON

pub fn compare_files(ours: &Path, kit: &Path, cell: &str, bounds: &Bounds) -> Result<MedianReport> {
    let our_library = liberty::parse::parse_file(ours)
        .with_context(|| format!("cannot read our Liberty file {}", ours.display()))?;
    let kit_library = liberty::parse::parse_file(kit)
        .with_context(|| format!("cannot read kit Liberty file {}", kit.display()))?;
    compare(&our_library, &kit_library, cell, bounds)
}

/// Our value and the kit's at one of our index points, in one table of one arc.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct PairedEntry {
    pub class: String,
    pub when: Option<String>,
    pub table: String,
    pub point: Vec<IndexPoint>,
    pub ours: f64,
    pub kit: f64,
}

/// Every entry of our cell's delay and slew tables beside the kit's table of the same arc,
/// interpolated at each of our index points inside the kit's index range.
pub fn paired_entries(ours: &Group, kit: &Group, cell: &str) -> Result<Vec<PairedEntry>> {
    Ok(table_entries(ours, kit, cell)?
        .into_iter()
        .flat_map(|((class, table), list)| {
            list.into_iter().map(move |entry| PairedEntry {
                class: class.clone(),
                when: entry.when,
                table: table.clone(),
                point: entry.point,
                ours: entry.ours,
                kit: entry.kit,
            })
        })
        .collect())
}

fn table_entries(ours: &Group, kit: &Group, cell: &str) -> Result<BTreeMap<(String, String), Vec<Entry>>> {
    check_units(ours, kit)?;
    let our_cell = find_cell(ours, cell).ok_or_else(|| anyhow!("our library has no cell {}", cell))?;
    let kit_cell = find_cell(kit, cell).ok_or_else(|| anyhow!("kit library has no cell {}", cell))?;
    let kit_pins = pins(kit_cell);

    let mut entries: BTreeMap<(String, String), Vec<Entry>> = BTreeMap::new();
    let mut arcs = 0;
    for (pin, our_pin) in pins(our_cell) {
        for our_timing in our_pin.groups("timing") {
            arcs += 1;
            let arc = Arc::of(our_timing, &pin)
                .with_context(|| format!("our pin {} timing group at line {}", pin, our_timing.line))?;
            let kit_timing = find_kit_arc(&kit_pins, &arc)?;
            compare_arc(&arc, our_timing, ours, kit_timing, kit, &mut entries)?;
        }
    }
    if arcs == 0 {
        bail!("our cell {} has no timing arcs", cell);
    }
    Ok(entries)
}

/// Compares every delay and slew table of our cell with the kit's table of the same
/// arc, at each of our index points inside the kit's index range.
pub fn compare(ours: &Group, kit: &Group, cell: &str, bounds: &Bounds) -> Result<MedianReport> {
    let entries = table_entries(ours, kit, cell)?;

    let mut rows = Vec::new();
    for ((class, table), list) in entries {
        let errors: Vec<f64> = list.iter().map(|entry| entry.error).collect();
        let median_pct = 100.0 * median(&errors)?;
        let mut worst = &list[0];
        for entry in &list[1..] {
            if entry.error > worst.error {
                worst = entry;
            }
        }
        let bound_pct = bounds.for_class(&class);
        rows.push(MedianRow {
            count: list.len(),
            median_pct,
            bound_pct,
            pass: median_pct <= bound_pct,
            worst: WorstEntry {
                when: worst.when.clone(),
                point: worst.point.clone(),
                ours: worst.ours,
                kit: worst.kit,
                error_pct: 100.0 * worst.error,
            },
            class,
            table,
        });
    }

    Ok(MedianReport { cell: cell.to_string(), pass: rows.iter().all(|row| row.pass), rows })
}

struct Entry {
    when: Option<String>,
    point: Vec<IndexPoint>,
    ours: f64,
    kit: f64,
    error: f64,
}

struct Arc {
    pin: String,
    related_pin: String,
    timing_type: String,
    when: Option<String>, // as written in our file
}

impl Arc {
    fn of(timing: &Group, pin: &str) -> Result<Arc> {
        let related_pin = timing
            .simple("related_pin")
            .map(|value| normalise_pins(&value.text))
            .filter(|text| !text.is_empty())
            .ok_or_else(|| anyhow!("timing group has no related_pin"))?;
        Ok(Arc {
            pin: pin.to_string(),
            related_pin,
            timing_type: timing_type(timing),
            when: timing.simple("when").map(|value| value.text.clone()),
        })
    }

    fn class(&self) -> String {
        format!("{}:{}:{}", self.related_pin, self.pin, self.timing_type)
    }

    fn matches(&self, timing: &Group) -> bool {
        let related = timing.simple("related_pin").map(|value| normalise_pins(&value.text));
        let when = timing.simple("when").map(|value| normalise_when(&value.text));
        related.as_deref() == Some(self.related_pin.as_str())
            && timing_type(timing) == self.timing_type
            && when == self.when.as_deref().map(normalise_when)
    }
}

impl fmt::Display for Arc {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "arc {} -> {} ({})", self.related_pin, self.pin, self.timing_type)?;
        match &self.when {
            Some(when) => write!(formatter, " when \"{}\"", when),
            None => write!(formatter, " without when"),
        }
    }
}

fn timing_type(timing: &Group) -> String {
    timing
        .simple("timing_type")
        .map_or_else(|| "combinational".to_string(), |value| value.text.trim().to_string())
}

fn normalise_pins(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}

/// Condition without whitespace and without one pair of enclosing parentheses.
pub fn normalise_when(text: &str) -> String {
    let compact: String = text.chars().filter(|c| !c.is_whitespace()).collect();
    if encloses(&compact) {
        compact[1..compact.len() - 1].to_string()
    } else {
        compact
    }
}

/// True when the first parenthesis closes only at the last character, unlike "(A)&(B)".
fn encloses(text: &str) -> bool {
    if !(text.starts_with('(') && text.ends_with(')')) || text.len() < 2 {
        return false;
    }
    let mut depth = 0i32;
    for (position, character) in text.char_indices() {
        match character {
            '(' => depth += 1,
            ')' => depth -= 1,
            _ => {}
        }
        if depth == 0 {
            return position == text.len() - 1;
        }
    }
    false
}

fn find_cell<'a>(library: &'a Group, cell: &str) -> Option<&'a Group> {
    library.groups("cell").find(|group| group.args.iter().any(|arg| arg.text == cell))
}

/// Every pin, bus and bundle of a cell with each of its names, nested ones included.
fn pins(group: &Group) -> Vec<(String, &Group)> {
    let mut found = Vec::new();
    for child in group.all_groups() {
        if matches!(child.kind.as_str(), "pin" | "bus" | "bundle") {
            for name in &child.args {
                found.push((name.text.clone(), child));
            }
            found.extend(pins(child));
        }
    }
    found
}

fn find_kit_arc<'a>(kit_pins: &[(String, &'a Group)], arc: &Arc) -> Result<&'a Group> {
    let candidates: Vec<&Group> =
        kit_pins.iter().filter(|(name, _)| *name == arc.pin).map(|(_, group)| *group).collect();
    let kit_pin = match candidates.as_slice() {
        [] => bail!("kit cell has no pin {}", arc.pin),
        [single] => *single,
        _ => bail!("kit cell has {} pins named {}", candidates.len(), arc.pin),
    };
    let matches: Vec<&Group> = kit_pin.groups("timing").filter(|timing| arc.matches(timing)).collect();
    match matches.as_slice() {
        [] => bail!("kit has no {}", arc),
        [single] => Ok(*single),
        _ => bail!("kit has {} timing groups for {}", matches.len(), arc),
    }
}

// TABLES

fn compare_arc(
    arc: &Arc,
    our_timing: &Group,
    ours: &Group,
    kit_timing: &Group,
    kit: &Group,
    entries: &mut BTreeMap<(String, String), Vec<Entry>>,
) -> Result<()> {
    let mut tables = 0;
    for our_group in our_timing.all_groups() {
        let kind = our_group.kind.as_str();
        if !DELAY_SLEW_TABLES.contains(&kind) {
            bail!("our {} holds a {} group, which the kit-median check does not compare", arc, kind);
        }
        tables += 1;

        let kit_group = kit_timing
            .all_groups()
            .find(|group| group.kind == kind)
            .ok_or_else(|| anyhow!("kit {} has no {} table", arc, kind))?;
        let our_table = TableAxes::read(our_group, ours).with_context(|| format!("our {} {}", arc, kind))?;
        let kit_table = TableAxes::read(kit_group, kit).with_context(|| format!("kit {} {}", arc, kind))?;

        let found = compare_table(&our_table, &kit_table, arc).with_context(|| format!("{} {}", arc, kind))?;
        if found.is_empty() {
            bail!("no entry of our {} in {} lies inside the kit's index range", kind, arc);
        }
        entries.entry((arc.class(), kind.to_string())).or_default().extend(found);
    }
    if tables == 0 {
        bail!("our {} has no delay or slew table", arc);
    }
    Ok(())
}

/// A table with the template variable of each index it has.
struct TableAxes {
    table: Table,
    variables: Vec<String>, // variable of index_1, then of index_2
}

impl TableAxes {
    fn read(group: &Group, library: &Group) -> Result<TableAxes> {
        let table = table_from_group(group, library)?;
        let template = group.name().ok_or_else(|| anyhow!("table group names no template"))?;
        let variables = template_variables(library, template)?;
        let axes = usize::from(!table.index_1.is_empty()) + usize::from(!table.index_2.is_empty());
        if axes != variables.len() {
            bail!(
                "table has {} indices but template {} names {} variables",
                axes,
                template,
                variables.len()
            );
        }
        Ok(TableAxes { table, variables })
    }

    fn axis(&self, number: usize) -> &[f64] {
        if number == 0 {
            &self.table.index_1
        } else {
            &self.table.index_2
        }
    }
}

fn template_variables(library: &Group, template: &str) -> Result<Vec<String>> {
    if template == "scalar" {
        return Ok(Vec::new());
    }
    let group = library
        .group("lu_table_template", template)
        .ok_or_else(|| anyhow!("library has no lu_table_template {}", template))?;
    let mut variables = Vec::new();
    for name in ["variable_1", "variable_2", "variable_3"] {
        if let Some(value) = group.simple(name) {
            variables.push(value.text.trim().to_string());
        }
    }
    if variables.len() == 3 {
        bail!("template {} has three variables; only two are supported", template);
    }
    if variables.len() == 2 && variables[0] == variables[1] {
        bail!("template {} names {} twice", template, variables[0]);
    }
    Ok(variables)
}

fn compare_table(ours: &TableAxes, kit: &TableAxes, arc: &Arc) -> Result<Vec<Entry>> {
    // Our axis that carries each kit variable; our extra variables do not move the kit value.
    let mut mapping = Vec::new();
    for variable in &kit.variables {
        let position = ours
            .variables
            .iter()
            .position(|our| our == variable)
            .ok_or_else(|| anyhow!("the kit table depends on {}, which our table does not", variable))?;
        mapping.push(position);
    }

    let rows = ours.table.index_1.len().max(1);
    let columns = ours.table.index_2.len().max(1);
    let mut found = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let our_point: Vec<f64> = (0..ours.variables.len())
                .map(|axis| if axis == 0 { ours.table.index_1[row] } else { ours.table.index_2[column] })
                .collect();

            let mut query = [0.0; 2];
            let mut within = true;
            for (kit_axis, &our_axis) in mapping.iter().enumerate() {
                query[kit_axis] = our_point[our_axis];
                within &= inside(kit.axis(kit_axis), our_point[our_axis]);
            }
            if !within {
                continue;
            }

            let our_value = ours.table.values[row][column];
            let kit_value = bilinear(&kit.table, query[0], query[1])?;
            if kit_value == 0.0 {
                bail!("kit value is zero at {:?}, so the relative error is undefined", our_point);
            }
            found.push(Entry {
                when: arc.when.clone(),
                point: ours
                    .variables
                    .iter()
                    .zip(&our_point)
                    .map(|(variable, value)| IndexPoint { variable: variable.clone(), value: *value })
                    .collect(),
                ours: our_value,
                kit: kit_value,
                error: (our_value - kit_value).abs() / kit_value.abs(),
            });
        }
    }
    Ok(found)
}

// UNITS

/// Both libraries must state the same time and load units; the check converts none.
fn check_units(ours: &Group, kit: &Group) -> Result<()> {
    let our_units = units(ours).context("our library")?;
    let kit_units = units(kit).context("kit library")?;
    if our_units != kit_units {
        bail!(
            "units differ: ours time {} load {} {}, kit time {} load {} {}",
            our_units.0,
            our_units.1,
            our_units.2,
            kit_units.0,
            kit_units.1,
            kit_units.2
        );
    }
    Ok(())
}

fn units(library: &Group) -> Result<(String, f64, String)> {
    let time = library
        .simple("time_unit")
        .map(|value| value.text.trim().to_string())
        .ok_or_else(|| anyhow!("time_unit is missing"))?;
    let load = library.complex("capacitive_load_unit").ok_or_else(|| anyhow!("capacitive_load_unit is missing"))?;
    match load.values.as_slice() {
        [scale, unit] => {
            let scale = scale
                .as_f64()
                .ok_or_else(|| anyhow!("capacitive_load_unit scale '{}' is not a number", scale.text))?;
            Ok((time, scale, unit.text.trim().to_lowercase()))
        }
        _ => bail!("capacitive_load_unit needs a scale and a unit"),
    }
}
