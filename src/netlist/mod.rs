// Gate-level netlists

mod gates;
mod json;

pub use gates::{HIGH, Instance, LOW, MOST_INPUTS, Netlist, PathPin, Sensitisation, sensitise, spice_node};
pub use json::{parse_json, read_json};
