// Liberty library to write

use super::header::KitHeader;
use crate::table::Table;

/// One combinational arc of an output pin.
#[derive(Clone, Debug, PartialEq)]
pub struct LibArc {
    pub related_pin: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    /// Four tables in KINDS order.
    pub tables: Vec<Table>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibPin {
    pub name: String,
    /// "input" or "output".
    pub direction: String,
    pub function: Option<String>,
    /// Input capacitances in pF.
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub arcs: Vec<LibArc>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibCell {
    pub name: String,
    pub area: f64,
    pub pins: Vec<LibPin>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    /// Lines of the leading comment.
    pub comment: Vec<String>,
    pub header: KitHeader,
    /// Name of the operating_conditions group, which names the process corner and the point
    pub conditions: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub cells: Vec<LibCell>,
}
