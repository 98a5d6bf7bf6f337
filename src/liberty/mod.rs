// Liberty reading and writing

use serde::{Deserialize, Serialize};

use crate::table::Table;

pub(crate) mod function;
mod header;
pub(crate) mod reader;
mod writer;

pub use function::evaluate;
pub use header::{check_units, lef_area, read_cell_grid, read_header};
pub use writer::write_liberty;

/// Units, thresholds and slew derate of a Liberty library.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitHeader {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

impl KitHeader {
    fn thresholds(&self) -> [(&'static str, f64); 9] {
        [
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            (
                "slew_lower_threshold_pct_rise",
                self.slew_lower_threshold_pct_rise,
            ),
            (
                "slew_lower_threshold_pct_fall",
                self.slew_lower_threshold_pct_fall,
            ),
            (
                "slew_upper_threshold_pct_rise",
                self.slew_upper_threshold_pct_rise,
            ),
            (
                "slew_upper_threshold_pct_fall",
                self.slew_upper_threshold_pct_fall,
            ),
            ("slew_derate_from_library", self.slew_derate_from_library),
        ]
    }
}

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
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub cells: Vec<LibCell>,
}
