use anyhow::{bail, Result};
use liberty::table::Table;

/// Bilinear interpolation of a Liberty table at (x, y), x on index_1 and y on index_2.
///
/// A one-dimensional table (index_2 empty, one value per row) ignores y, and a scalar
/// table (both indices empty, one value) ignores both. A point outside the index range
/// is an error, never an extrapolation.
pub fn bilinear(table: &Table, x: f64, y: f64) -> Result<f64> {
    let rows = table.index_1.len();
    let columns = table.index_2.len();
    check_shape(table, rows, columns)?;

    if rows == 0 {
        return Ok(table.values[0][0]);
    }

    let (row_low, row_high, row_weight) = locate(&table.index_1, x, "index_1")?;
    if columns == 0 {
        let low = table.values[row_low][0];
        let high = table.values[row_high][0];
        return Ok(low + row_weight * (high - low));
    }

    let (column_low, column_high, column_weight) = locate(&table.index_2, y, "index_2")?;
    let corner = |row: usize, column: usize| table.values[row][column];
    let near = corner(row_low, column_low)
        + column_weight * (corner(row_low, column_high) - corner(row_low, column_low));
    let far = corner(row_high, column_low)
        + column_weight * (corner(row_high, column_high) - corner(row_high, column_low));
    Ok(near + row_weight * (far - near))
}

/// Whether `value` lies inside the axis range, both ends included.
pub fn inside(axis: &[f64], value: f64) -> bool {
    match (axis.first(), axis.last()) {
        (Some(first), Some(last)) => value >= *first && value <= *last,
        _ => false,
    }
}

// SHAPE

fn check_shape(table: &Table, rows: usize, columns: usize) -> Result<()> {
    if rows == 0 && columns > 0 {
        bail!("table has index_2 without index_1");
    }
    let expected_rows = rows.max(1);
    let expected_columns = columns.max(1);
    if table.values.len() != expected_rows {
        bail!("table has {} value rows, its index_1 needs {}", table.values.len(), expected_rows);
    }
    for (number, row) in table.values.iter().enumerate() {
        if row.len() != expected_columns {
            bail!("table value row {} has {} entries, expected {}", number, row.len(), expected_columns);
        }
        if let Some(value) = row.iter().find(|value| !value.is_finite()) {
            bail!("table value row {} holds {}", number, value);
        }
    }
    check_axis(&table.index_1, "index_1")?;
    check_axis(&table.index_2, "index_2")
}

fn check_axis(axis: &[f64], name: &str) -> Result<()> {
    if let Some(value) = axis.iter().find(|value| !value.is_finite()) {
        bail!("{} holds {}", name, value);
    }
    if let Some(pair) = axis.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("{} is not strictly increasing ({} then {})", name, pair[0], pair[1]);
    }
    Ok(())
}

// INTERVAL

/// Interval holding `value` and the weight of its upper end.
fn locate(axis: &[f64], value: f64, name: &str) -> Result<(usize, usize, f64)> {
    if !value.is_finite() {
        bail!("{} query {} is not a number", name, value);
    }
    if !inside(axis, value) {
        bail!(
            "{} query {} lies outside the table range {} to {}",
            name,
            value,
            axis[0],
            axis[axis.len() - 1]
        );
    }
    if axis.len() == 1 {
        return Ok((0, 0, 0.0));
    }
    let low = axis[1..axis.len() - 1].partition_point(|&upper| upper < value);
    let weight = (value - axis[low]) / (axis[low + 1] - axis[low]);
    Ok((low, low + 1, weight))
}
