use anyhow::{anyhow, bail, Result};

use crate::kit::model::Table;

// interval used for a lookup
fn axis_interval(index: &[f64], x: f64) -> usize {
    let last = index.len() - 2;
    if x <= index[0] {
        return 0;
    }
    if x >= index[last + 1] {
        return last;
    }
    index
        .partition_point(|&point| point <= x)
        .saturating_sub(1)
        .min(last)
}

fn axis_fraction(index: &[f64], x: f64) -> (usize, f64) {
    let lower = axis_interval(index, x);
    let span = index[lower + 1] - index[lower];
    (lower, (x - index[lower]) / span)
}

fn linear(low: f64, high: f64, fraction: f64) -> f64 {
    low + (high - low) * fraction
}

pub fn check_index(label: &str, index: &[f64]) -> Result<()> {
    if let Some(position) = index.iter().position(|value| !value.is_finite()) {
        bail!("{label}[{position}] = {} is not finite", index[position]);
    }
    if let Some(position) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!(
            "{label} is not strictly increasing ({label}[{position}] = {}, {label}[{}] = {})",
            index[position],
            position + 1,
            index[position + 1]
        );
    }
    Ok(())
}

/// A table is well formed when both indices are finite and strictly increasing, its values
/// are finite, and their count is the product of the index lengths. A scalar table has no
/// index and one value.
pub fn check_table(table: &Table) -> Result<()> {
    check_index("index_1", &table.index_1)?;
    check_index("index_2", &table.index_2)?;
    if table.index_1.is_empty() && !table.index_2.is_empty() {
        bail!("table has an index_2 but no index_1");
    }
    let rows = table.index_1.len().max(1);
    let columns = table.columns();
    if table.values.len() != rows * columns {
        bail!(
            "table has {} values but its indices give {rows} x {columns}",
            table.values.len()
        );
    }
    if let Some(position) = table.values.iter().position(|value| !value.is_finite()) {
        bail!(
            "value {} (row {}, column {}) is not finite",
            table.values[position],
            position / columns,
            position % columns
        );
    }
    Ok(())
}

/// Bilinear lookup in index values, as OpenSTA does it: outside the index the first or
/// last interval is extended, so the table extrapolates linearly. A 1-D table ignores
/// `x2`, a single-point axis is constant along it, and a scalar table is its one value.
/// A table that `check_table` refuses gives NaN, which fails every bound it is checked against.
pub fn interpolate(table: &Table, x1: f64, x2: f64) -> f64 {
    let rows = table.index_1.len();
    let columns = table.columns();
    if check_table(table).is_err() {
        return f64::NAN;
    }
    if rows == 0 {
        return table.values[0];
    }

    // row weights
    let (row, row_fraction) = if rows == 1 {
        (0, 0.0)
    } else {
        axis_fraction(&table.index_1, x1)
    };
    let (column, column_fraction) = if columns == 1 {
        (0, 0.0)
    } else {
        axis_fraction(&table.index_2, x2)
    };
    let next_row = (row + 1).min(rows - 1);
    let next_column = (column + 1).min(columns - 1);

    let low = linear(
        table.at(row, column),
        table.at(row, next_column),
        column_fraction,
    );
    let high = linear(
        table.at(next_row, column),
        table.at(next_row, next_column),
        column_fraction,
    );
    linear(low, high, row_fraction)
}

pub fn geometric_midpoints(index: &[f64]) -> Vec<f64> {
    index
        .windows(2)
        .map(|pair| {
            let (low, high) = (pair[0], pair[1]);
            if low <= 0.0 || high <= 0.0 {
                (low + high) / 2.0
            } else {
                (low * high).sqrt()
            }
        })
        .collect()
}

/// One point per interval at 0.3 of the way across in log space (a^0.7 * b^0.3), away
/// from both the grid and the geometric midpoint. An interval touching zero or below
/// falls back to the same fraction on a linear scale.
pub fn unseen_points(index: &[f64]) -> Vec<f64> {
    index
        .windows(2)
        .map(|pair| {
            let (low, high) = (pair[0], pair[1]);
            if low <= 0.0 || high <= 0.0 {
                0.7 * low + 0.3 * high
            } else {
                low.powf(0.7) * high.powf(0.3)
            }
        })
        .collect()
}

fn same_point(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

pub fn merge_index(index: &[f64], added: &[f64]) -> Vec<f64> {
    let mut merged: Vec<f64> = index.iter().chain(added).copied().collect();
    merged.sort_by(|a, b| a.total_cmp(b));
    merged.dedup_by(|later, kept| same_point(*later, *kept));
    merged
}

/// Fills a table from `value(row, column)`; a 1-D table is asked for column 0 only.
pub fn build_table(
    template: &str,
    index_1: &[f64],
    index_2: &[f64],
    value: impl Fn(usize, usize) -> Option<f64>,
) -> Result<Table> {
    if index_1.is_empty() {
        bail!("table {template}: index_1 is empty");
    }
    check_index("index_1", index_1)
        .and_then(|_| check_index("index_2", index_2))
        .map_err(|error| anyhow!("table {template}: {error}"))?;

    let columns = index_2.len().max(1);
    let mut values = Vec::with_capacity(index_1.len() * columns);
    for (row, x1) in index_1.iter().enumerate() {
        for column in 0..columns {
            match value(row, column) {
                Some(point) => values.push(point),
                None if index_2.is_empty() => {
                    bail!("table {template}: no value at index_1[{row}] = {x1}")
                }
                None => bail!(
                    "table {template}: no value at index_1[{row}] = {x1}, index_2[{column}] = {}",
                    index_2[column]
                ),
            }
        }
    }

    let table = Table {
        template: template.to_string(),
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
        values,
    };
    check_table(&table).map_err(|error| anyhow!("table {template}: {error}"))?;
    Ok(table)
}

pub fn within(ours: f64, reference: f64, pct: f64, floor: f64) -> bool {
    (ours - reference).abs() <= (pct / 100.0 * reference.abs()).max(floor)
}

pub fn relative_error(ours: f64, reference: f64, floor: f64) -> f64 {
    (ours - reference).abs() / reference.abs().max(floor)
}

#[cfg(test)]
mod tests {
    use super::*;

    // values 10*i + j*j + 1 with unequal steps on both axes
    fn grid() -> Table {
        Table {
            template: "grid_3x3".into(),
            index_1: vec![0.01, 0.1, 0.5],
            index_2: vec![0.001, 0.01, 0.05],
            values: vec![1.0, 2.0, 5.0, 11.0, 12.0, 15.0, 21.0, 22.0, 25.0],
        }
    }

    fn close(actual: f64, expected: f64) {
        assert!(
            (actual - expected).abs() <= 1e-9 * expected.abs().max(1.0),
            "got {actual}, expected {expected}"
        );
    }

    #[test]
    fn grid_points_are_exact() {
        let table = grid();
        for (row, x1) in table.index_1.iter().enumerate() {
            for (column, x2) in table.index_2.iter().enumerate() {
                close(interpolate(&table, *x1, *x2), table.at(row, column));
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes() {
        // x1 = 0.055 is half way through row interval 0, x2 = 0.0055 half way through column interval 0
        // corners 1, 2, 11, 12 -> 6.5
        close(interpolate(&grid(), 0.055, 0.0055), 6.5);
        // x1 = 0.04 is 1/3 of row interval 0, x2 = 0.004 is 1/3 of column interval 0
        // low row 1 + 1/3 = 4/3, high row 11 + 1/3 = 34/3, result 4/3 + 10/3 = 14/3
        close(interpolate(&grid(), 0.04, 0.004), 14.0 / 3.0);
    }

    #[test]
    fn last_interval_of_each_axis() {
        // x1 = 0.4 is 0.75 of row interval 1, x2 = 0.04 is 0.75 of column interval 1
        // row 1: 12 + 3*0.75 = 14.25, row 2: 22 + 3*0.75 = 24.25, result 14.25 + 10*0.75 = 21.75
        close(interpolate(&grid(), 0.4, 0.04), 21.75);
    }

    #[test]
    fn beyond_last_point_extrapolates() {
        // x1 = 0.8 is 1.75 of row interval 1, x2 = 0.07 is 1.5 of column interval 1
        // row 1: 12 + 3*1.5 = 16.5, row 2: 22 + 3*1.5 = 26.5, result 16.5 + 10*1.75 = 34
        close(interpolate(&grid(), 0.8, 0.07), 34.0);
        // below the first point: x1 = 0.0 is -1/9 of row interval 0, x2 at the first column
        // 1 + 10 * (-1/9)
        close(interpolate(&grid(), 0.0, 0.001), 1.0 - 10.0 / 9.0);
    }

    #[test]
    fn one_dimensional_table() {
        let table = Table {
            template: "line_3".into(),
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![],
            values: vec![10.0, 30.0, 40.0],
        };
        close(interpolate(&table, 1.5, 999.0), 20.0);
        close(interpolate(&table, 3.0, -5.0), 35.0);
        close(interpolate(&table, 6.0, 0.0), 50.0);
        close(interpolate(&table, 2.0, 0.0), 30.0);
    }

    #[test]
    fn single_point_axis_is_constant() {
        let table = Table {
            template: "row_1x2".into(),
            index_1: vec![0.5],
            index_2: vec![1.0, 3.0],
            values: vec![4.0, 8.0],
        };
        close(interpolate(&table, 0.0, 2.0), 6.0);
        close(interpolate(&table, 9.0, 2.0), 6.0);
    }

    #[test]
    fn malformed_table_gives_nan() {
        let mut table = grid();
        table.values.pop();
        assert!(interpolate(&table, 0.1, 0.01).is_nan());
        assert!(interpolate(&Table::default(), 0.1, 0.01).is_nan());
    }

    #[test]
    fn repeated_index_value_gives_nan() {
        let mut table = grid();
        table.index_1 = vec![0.1, 0.1, 0.5];
        assert!(interpolate(&table, 0.1, 0.01).is_nan());
        assert!(interpolate(&table, 0.3, 0.01).is_nan());
        let error = check_table(&table).unwrap_err().to_string();
        assert!(
            error.contains("index_1") && error.contains("strictly increasing"),
            "{error}"
        );

        let mut table = grid();
        table.index_2 = vec![0.001, 0.05, 0.05];
        assert!(interpolate(&table, 0.1, 0.05).is_nan());
        assert!(interpolate(&table, 0.1, 0.001).is_nan());
        let error = check_table(&table).unwrap_err().to_string();
        assert!(error.contains("index_2[1] = 0.05"), "{error}");

        // falling index, and one just above its neighbour
        let mut table = grid();
        table.index_1 = vec![0.01, 0.5, 0.1];
        assert!(interpolate(&table, 0.1, 0.01).is_nan());
        table.index_1 = vec![0.01, 0.1, 0.1 * (1.0 + f64::EPSILON)];
        assert!(check_table(&table).is_ok());
        assert!(interpolate(&table, 0.05, 0.01).is_finite());
    }

    #[test]
    fn non_finite_index_or_value_gives_nan() {
        for (axis, position, value) in [
            (1, 0, f64::NAN),
            (1, 2, f64::INFINITY),
            (2, 1, f64::NAN),
            (2, 0, f64::NEG_INFINITY),
        ] {
            let mut table = grid();
            let index = if axis == 1 {
                &mut table.index_1
            } else {
                &mut table.index_2
            };
            index[position] = value;
            assert!(
                interpolate(&table, 0.1, 0.01).is_nan(),
                "index_{axis}[{position}]"
            );
            let error = check_table(&table).unwrap_err().to_string();
            assert!(
                error.contains(&format!("index_{axis}[{position}]")),
                "{error}"
            );
        }

        for value in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let mut table = grid();
            table.values[8] = value;
            assert!(interpolate(&table, 0.01, 0.001).is_nan(), "{value}");
            let error = check_table(&table).unwrap_err().to_string();
            assert!(error.contains("row 2, column 2"), "{error}");
        }
    }

    #[test]
    fn check_table_takes_well_formed_tables() {
        check_table(&grid()).unwrap();
        let scalar = Table {
            template: "scalar".into(),
            values: vec![0.5],
            ..Table::default()
        };
        check_table(&scalar).unwrap();
        close(interpolate(&scalar, 0.3, 7.0), 0.5);
        let mut table = scalar.clone();
        table.values.push(0.6);
        assert!(check_table(&table).is_err());
        let mut table = scalar.clone();
        table.index_2 = vec![1.0];
        assert!(check_table(&table).is_err());
        let mut table = grid();
        table.values.pop();
        assert!(check_table(&table).is_err());
    }

    #[test]
    fn build_table_refuses_bad_indices_and_values() {
        let cases: [(&[f64], &[f64], &str); 5] = [
            (&[0.1, 0.1, 0.5], &[], "index_1 is not strictly increasing"),
            (
                &[0.1, 0.5],
                &[1.0, 1.0],
                "index_2 is not strictly increasing",
            ),
            (
                &[0.5, 0.1],
                &[1.0, 2.0],
                "index_1 is not strictly increasing",
            ),
            (&[0.1, f64::NAN], &[1.0, 2.0], "index_1[1] = NaN"),
            (&[0.1, 0.5], &[1.0, f64::INFINITY], "index_2[1] = inf"),
        ];
        for (index_1, index_2, expected) in cases {
            let error = build_table("t", index_1, index_2, |_, _| Some(1.0))
                .unwrap_err()
                .to_string();
            assert!(
                error.contains("table t: ") && error.contains(expected),
                "{error}"
            );
        }

        let error = build_table("t", &[0.1, 0.5], &[1.0, 2.0], |row, column| {
            Some(if row == 1 && column == 0 {
                f64::NAN
            } else {
                1.0
            })
        })
        .unwrap_err()
        .to_string();
        assert!(error.contains("row 1, column 0"), "{error}");
    }

    #[test]
    fn midpoints_and_unseen_points() {
        let midpoints = geometric_midpoints(&[0.0, 1.0, 4.0, 16.0]);
        assert_eq!(midpoints.len(), 3);
        close(midpoints[0], 0.5);
        close(midpoints[1], 2.0);
        close(midpoints[2], 8.0);

        let unseen = unseen_points(&[1.0, 10.0, 100.0]);
        assert_eq!(unseen.len(), 2);
        close(unseen[0], 10f64.powf(0.3));
        close(unseen[1], 10f64.powf(1.3));
        assert!(unseen_points(&[0.5]).is_empty());
    }

    #[test]
    fn merge_sorts_and_drops_duplicates() {
        let merged = merge_index(&[0.1, 0.5, 0.01], &[0.5 * (1.0 + 1e-12), 0.2, 0.01]);
        assert_eq!(merged, vec![0.01, 0.1, 0.2, 0.5]);
        let kept = merge_index(&[1.0], &[1.0 + 1e-6]);
        assert_eq!(kept.len(), 2);
    }

    #[test]
    fn build_table_fills_and_names_missing_point() {
        let table = build_table("t2", &[1.0, 2.0], &[3.0, 4.0], |row, column| {
            Some((row * 10 + column) as f64)
        })
        .unwrap();
        assert_eq!(table.values, vec![0.0, 1.0, 10.0, 11.0]);

        let error = build_table("t2", &[1.0, 2.0], &[3.0, 4.0], |row, column| {
            (row == 0 || column == 0).then_some(1.0)
        })
        .unwrap_err()
        .to_string();
        assert!(error.contains("index_1[1] = 2"), "{error}");
        assert!(error.contains("index_2[1] = 4"), "{error}");

        let error = build_table("t1", &[1.0, 2.0], &[], |row, _| (row == 0).then_some(1.0))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("t1") && error.contains("index_1[1] = 2"),
            "{error}"
        );

        assert!(build_table("t0", &[], &[], |_, _| Some(1.0)).is_err());
    }

    #[test]
    fn within_uses_larger_of_percent_and_floor() {
        // percent side: 5 % of 100 is 5
        assert!(within(105.0, 100.0, 5.0, 0.5));
        assert!(!within(105.001, 100.0, 5.0, 0.5));
        assert!(within(95.0, 100.0, 5.0, 0.5));
        assert!(!within(94.999, 100.0, 5.0, 0.5));
        // floor side: 5 % of 1 is 0.05, floor 0.5
        assert!(within(1.5, 1.0, 5.0, 0.5));
        assert!(!within(1.501, 1.0, 5.0, 0.5));
        assert!(!within(f64::NAN, 1.0, 5.0, 0.5));
    }

    #[test]
    fn relative_error_uses_floor() {
        close(relative_error(110.0, 100.0, 0.5), 0.1);
        close(relative_error(90.0, -100.0, 0.5), 1.9);
        close(relative_error(0.3, 0.1, 0.5), 0.4);
    }
}
