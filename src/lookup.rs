// Bilinear table lookup

use anyhow::{Result, bail, ensure};

use crate::table::{Entry, Table};

/// Value of a table at one slew (ns) and load (pF), by bilinear interpolation
/// inside the grid and linear extrapolation outside it, as OpenSTA does.
pub fn bilinear(table: &Table, slew: f64, load: f64) -> Result<f64> {
    let slews = &table.grid.slews;
    let loads = &table.grid.loads;

    // Check inputs
    if slew.is_nan() || load.is_nan() {
        bail!("lookup at slew {slew}, load {load} is not a number");
    }
    check_axis("slew", slews)?;
    check_axis("load", loads)?;
    if table.values.len() != slews.len() {
        bail!(
            "table has {} rows for {} slews",
            table.values.len(),
            slews.len()
        );
    }
    for (i, row) in table.values.iter().enumerate() {
        if row.len() != loads.len() {
            bail!(
                "table row {i} has {} values for {} loads",
                row.len(),
                loads.len()
            );
        }
    }

    // Locate intervals
    let i = interval(slews, slew);
    let j = interval(loads, load);
    let dx1 = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    let dx2 = (load - loads[j]) / (loads[j + 1] - loads[j]);

    // Blend corners
    let y00 = table.values[i][j];
    let y01 = table.values[i][j + 1];
    let y10 = table.values[i + 1][j];
    let y11 = table.values[i + 1][j + 1];
    Ok((1.0 - dx1) * (1.0 - dx2) * y00
        + dx1 * (1.0 - dx2) * y10
        + dx1 * dx2 * y11
        + (1.0 - dx1) * dx2 * y01)
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        bail!(
            "{name} axis has {} points, at least 2 are needed",
            axis.len()
        );
    }
    for (k, pair) in axis.windows(2).enumerate() {
        ensure!(
            pair[0] < pair[1],
            "{name} axis is not strictly increasing at point {} ({} then {})",
            k + 1,
            pair[0],
            pair[1]
        );
    }
    Ok(())
}

/// Lower index of the interval holding a value, the first or last interval outside the axis.
pub fn interval(axis: &[f64], value: f64) -> usize {
    let last = axis.len() - 2;
    if value <= axis[0] {
        return 0;
    }
    if value >= axis[last + 1] {
        return last;
    }
    axis.partition_point(|&point| point <= value) - 1
}

pub fn lookup_entry(tables: &[Table], slew: f64, load: f64) -> Result<Entry> {
    Ok(Entry {
        cell_rise: bilinear(&tables[0], slew, load)?,
        cell_fall: bilinear(&tables[1], slew, load)?,
        rise_transition: bilinear(&tables[2], slew, load)?,
        fall_transition: bilinear(&tables[3], slew, load)?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::Grid;

    fn table() -> Table {
        Table {
            grid: Grid {
                slews: vec![0.1, 0.2, 0.4],
                loads: vec![0.01, 0.02, 0.05],
            },
            values: vec![
                vec![1.0, 1.5, 2.5],
                vec![1.2, 2.0, 3.1],
                vec![1.6, 2.4, 4.0],
            ],
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12
    }

    #[test]
    fn interpolates_inside_first_cell() {
        // dx1 = 0.5, dx2 = 0.25 over corners 1.0, 1.5, 1.2, 2.0
        let value = bilinear(&table(), 0.15, 0.0125).unwrap();
        assert!(close(value, 1.2625), "{value}");
    }

    #[test]
    fn interpolates_inside_last_cell() {
        // dx1 = 0.75, dx2 = 0.2 over corners 2.0, 3.1, 2.4, 4.0
        let value = bilinear(&table(), 0.35, 0.026).unwrap();
        assert!(close(value, 2.595), "{value}");
    }

    #[test]
    fn returns_grid_values_exactly() {
        let table = table();
        for (i, &slew) in table.grid.slews.iter().enumerate() {
            for (j, &load) in table.grid.loads.iter().enumerate() {
                assert_eq!(bilinear(&table, slew, load).unwrap(), table.values[i][j]);
            }
        }
    }

    #[test]
    fn extrapolates_above_slews_below_loads() {
        // Slew 0.5 gives 1.8 at load 0.01 and 2.6 at load 0.02, so 1.0 at load 0
        let value = bilinear(&table(), 0.5, 0.0).unwrap();
        assert!(close(value, 1.0), "{value}");
    }

    #[test]
    fn extrapolates_below_slews_above_loads() {
        // Slew 0.05 gives 1.25 at load 0.02 and 2.2 at load 0.05, so 3.15 at load 0.08
        let value = bilinear(&table(), 0.05, 0.08).unwrap();
        assert!(close(value, 3.15), "{value}");
    }

    #[test]
    fn rejects_single_point_axis() {
        let mut table = table();
        table.grid.loads = vec![0.01];
        table.values = vec![vec![1.0], vec![1.2], vec![1.6]];
        assert!(bilinear(&table, 0.15, 0.01).is_err());
    }

    #[test]
    fn rejects_unsorted_axes() {
        let mut repeated = table();
        repeated.grid.slews = vec![0.1, 0.2, 0.2];
        assert!(bilinear(&repeated, 0.15, 0.015).is_err());

        let mut decreasing = table();
        decreasing.grid.loads = vec![0.05, 0.02, 0.01];
        assert!(bilinear(&decreasing, 0.15, 0.015).is_err());

        let mut missing = table();
        missing.grid.loads = vec![0.01, f64::NAN, 0.05];
        assert!(bilinear(&missing, 0.15, 0.015).is_err());
    }

    #[test]
    fn rejects_mismatched_values() {
        let mut short_column = table();
        short_column.values.pop();
        assert!(bilinear(&short_column, 0.15, 0.015).is_err());

        let mut short_row = table();
        short_row.values[1].pop();
        assert!(bilinear(&short_row, 0.15, 0.015).is_err());
    }

    #[test]
    fn rejects_nan_inputs() {
        assert!(bilinear(&table(), f64::NAN, 0.015).is_err());
        assert!(bilinear(&table(), 0.15, f64::NAN).is_err());
    }
}
