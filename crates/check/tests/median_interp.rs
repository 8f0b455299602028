use check::interp::bilinear;
use liberty::table::Table;

fn close(actual: f64, expected: f64) {
    let relative = ((actual - expected) / expected).abs();
    assert!(relative <= 1e-9, "got {}, expected {} (relative {})", actual, expected, relative);
}

// Strongly curved, every corner different:
//            y=1    y=4    y=20
//   x=0.1    1      3      11
//   x=0.5    2      7      40
//   x=2.0    5      19     160
fn curved() -> Table {
    Table {
        index_1: vec![0.1, 0.5, 2.0],
        index_2: vec![1.0, 4.0, 20.0],
        values: vec![vec![1.0, 3.0, 11.0], vec![2.0, 7.0, 40.0], vec![5.0, 19.0, 160.0]],
    }
}

// FIRST INTERVAL

#[test]
fn off_grid_first_interval() {
    // x=0.2: tx = 0.1/0.4 = 0.25; y=2.5: ty = 1.5/3 = 0.5
    // 0.75*0.5*1 + 0.25*0.5*2 + 0.75*0.5*3 + 0.25*0.5*7 = 0.375 + 0.25 + 1.125 + 0.875 = 2.625
    close(bilinear(&curved(), 0.2, 2.5).unwrap(), 2.625);
}

// LAST INTERVAL

#[test]
fn off_grid_last_interval_both_axes() {
    // x=1.25: tx = 0.75/1.5 = 0.5; y=12: ty = 8/16 = 0.5
    // 0.25 * (7 + 40 + 19 + 160) = 56.5
    close(bilinear(&curved(), 1.25, 12.0).unwrap(), 56.5);
}

#[test]
fn off_grid_last_interval_unequal_weights() {
    // x=1.625: tx = 1.125/1.5 = 0.75; y=16: ty = 12/16 = 0.75
    // 0.25*0.25*7 + 0.75*0.25*19 + 0.25*0.75*40 + 0.75*0.75*160
    // = 0.4375 + 3.5625 + 7.5 + 90 = 101.5
    close(bilinear(&curved(), 1.625, 16.0).unwrap(), 101.5);
}

#[test]
fn off_grid_mixed_intervals() {
    // x=1.625 in the last x interval: tx = 0.75; y=1.75 in the first y interval: ty = 0.75/3 = 0.25
    // 0.25*0.75*2 + 0.75*0.75*5 + 0.25*0.25*7 + 0.75*0.25*19
    // = 0.375 + 2.8125 + 0.4375 + 3.5625 = 7.1875
    close(bilinear(&curved(), 1.625, 1.75).unwrap(), 7.1875);

    // x=0.2 in the first x interval: tx = 0.25; y=16 in the last y interval: ty = 0.75
    // 0.75*0.25*3 + 0.25*0.25*7 + 0.75*0.75*11 + 0.25*0.75*40
    // = 0.5625 + 0.4375 + 6.1875 + 7.5 = 14.6875
    close(bilinear(&curved(), 0.2, 16.0).unwrap(), 14.6875);
}

// GRID POINTS

#[test]
fn exactly_on_grid_points() {
    let table = curved();
    close(bilinear(&table, 0.5, 20.0).unwrap(), 40.0);
    close(bilinear(&table, 0.5, 4.0).unwrap(), 7.0);
    close(bilinear(&table, 0.1, 1.0).unwrap(), 1.0);
    close(bilinear(&table, 2.0, 20.0).unwrap(), 160.0);
    close(bilinear(&table, 2.0, 1.0).unwrap(), 5.0);
    close(bilinear(&table, 0.1, 20.0).unwrap(), 11.0);
}

// OUTSIDE

#[test]
fn outside_the_range_fails() {
    let table = curved();
    assert!(bilinear(&table, 0.09, 4.0).is_err());
    assert!(bilinear(&table, 2.0001, 4.0).is_err());
    assert!(bilinear(&table, 0.5, 0.999).is_err());
    assert!(bilinear(&table, 0.5, 20.5).is_err());
    assert!(bilinear(&table, f64::NAN, 4.0).is_err());
}

// ONE DIMENSION AND SCALAR

#[test]
fn one_dimensional_table() {
    let table = Table { index_1: vec![1.0, 2.0, 4.0], index_2: vec![], values: vec![vec![10.0], vec![20.0], vec![100.0]] };
    // last interval: t = (3 - 2) / 2 = 0.5, so 20 + 0.5 * 80 = 60
    close(bilinear(&table, 3.0, 123.0).unwrap(), 60.0);
    // first interval: t = 0.25, so 10 + 0.25 * 10 = 12.5
    close(bilinear(&table, 1.25, 0.0).unwrap(), 12.5);
    close(bilinear(&table, 2.0, 0.0).unwrap(), 20.0);
    assert!(bilinear(&table, 4.1, 0.0).is_err());
    assert!(bilinear(&table, 0.9, 0.0).is_err());
}

#[test]
fn scalar_table() {
    let table = Table { index_1: vec![], index_2: vec![], values: vec![vec![0.75]] };
    close(bilinear(&table, 5.0, 7.0).unwrap(), 0.75);
}

// GARBLED TABLES

#[test]
fn garbled_tables_fail() {
    let mut short_row = curved();
    short_row.values[1].pop();
    assert!(bilinear(&short_row, 0.2, 2.5).is_err());

    let mut missing_row = curved();
    missing_row.values.pop();
    assert!(bilinear(&missing_row, 0.2, 2.5).is_err());

    let mut falling = curved();
    falling.index_2 = vec![1.0, 20.0, 4.0];
    assert!(bilinear(&falling, 0.2, 2.5).is_err());

    let mut repeated = curved();
    repeated.index_1 = vec![0.1, 0.1, 2.0];
    assert!(bilinear(&repeated, 0.1, 2.5).is_err());

    let orphan = Table { index_1: vec![], index_2: vec![1.0], values: vec![vec![1.0]] };
    assert!(bilinear(&orphan, 0.0, 1.0).is_err());
}
