// NLDM tables and lookup

use serde::{Deserialize, Serialize};

/// Slew axis (index_1, ns) and load axis (index_2, pF) of one cell.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

impl Grid {
    pub fn entries(&self) -> usize {
        self.slews.len() * self.loads.len()
    }
}

/// One table over a grid, values[i][j] at slews[i], loads[j], in ns.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub grid: Grid,
    pub values: Vec<Vec<f64>>,
}

/// The four NLDM values that one arc deck measures at one entry, in ns.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Entry {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

pub const KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

impl Entry {
    pub fn get(&self, kind: usize) -> f64 {
        match kind {
            0 => self.cell_rise,
            1 => self.cell_fall,
            2 => self.rise_transition,
            _ => self.fall_transition,
        }
    }
}

/// Bound of the specification on one delay or transition, in ns.
pub fn bound(value: f64) -> f64 {
    (0.05 * value.abs()).max(0.002)
}

/// Error of a value in units of the bound of its reference.
pub fn error_in_bounds(value: f64, reference: f64) -> f64 {
    (value - reference).abs() / bound(reference)
}

/// Share of the bound given to DEIM and to bilinear interpolation.
pub const SHARE: f64 = 0.4;

pub fn mix(a: &Entry, b: &Entry, weight: f64) -> Entry {
    let f = |x: f64, y: f64| x + (y - x) * weight;
    Entry {
        cell_rise: f(a.cell_rise, b.cell_rise),
        cell_fall: f(a.cell_fall, b.cell_fall),
        rise_transition: f(a.rise_transition, b.rise_transition),
        fall_transition: f(a.fall_transition, b.fall_transition),
    }
}

/// Four tables of one stimulus on a grid.
pub fn tables_of(grid: &Grid, values: &[Entry]) -> Vec<Table> {
    assert_eq!(values.len(), grid.entries(), "one entry is needed for every grid point");
    let nl = grid.loads.len();
    (0..4)
        .map(|k| Table { grid: grid.clone(), values: (0..grid.slews.len()).map(|i| (0..nl).map(|j| values[i * nl + j].get(k)).collect()).collect() })
        .collect()
}
