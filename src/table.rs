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
