// Shared inv_2 decks of the tests

use ebcor::deck::{Decks, Point, StepRule, Stimulus};
use ebcor::kit::Kit;
use ebcor::liberty::read_header;
use std::collections::BTreeMap;
use std::path::Path;

pub const CELL: &str = "sg13g2_inv_2";

/// The falling output of inv_2 under a rising A.
pub fn inverter() -> Stimulus {
    Stimulus { cell: CELL.to_string(), output: "Y".to_string(), related: "A".to_string(), side: BTreeMap::new(), positive: false }
}

pub fn point(vdd: f64, temp: f64) -> Point {
    Point { process: "tt".to_string(), vdd, temp }
}

/// Deck writer for inv_2 with the kit's header and the sample flow's step rule.
pub fn open_decks() -> (Kit, Decks) {
    let kit = Kit::open("ihp-sg13g2").expect("opening the ihp-sg13g2 kit");
    let liberty = std::fs::read_to_string(kit.liberty_path("typ_1p20V_25C")).expect("reading the kit's Liberty");
    let header = read_header(&liberty).expect("reading the kit's Liberty header");
    let digest = kit.digest().expect("computing the kit digest");
    let mut subckts = BTreeMap::new();
    subckts.insert(CELL.to_string(), kit.subckt(CELL).expect("reading the inv_2 subcircuit"));
    let step = StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 };
    let decks = Decks::load(Path::new("decks"), digest, header, subckts, step).expect("loading the deck templates");
    (kit, decks)
}
