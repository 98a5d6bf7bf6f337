// Cell analysis

use crate::deck::Stimulus;
use crate::lef::{lef_area, lef_pins};
use crate::liberty::read_cell_grid;
use crate::logic::{TruthTable, truth_point};
use crate::run::Run;
use crate::table::Grid;
use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellInfo {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    pub area: f64,
    pub kit_grid: Grid,
    pub stimuli: Vec<Stimulus>,
}

pub fn cells(run: &Run) -> Result<Vec<CellInfo>> {
    let lef = std::fs::read_to_string(run.kit.lef_path())?;
    let kit_liberty = std::fs::read_to_string(run.kit.liberty_path("typ_1p20V_25C"))?;
    let point = truth_point();
    let mut jobs = Vec::new();
    let mut pins = Vec::new();
    for cell in &run.flow.cells {
        let (inputs, outputs) = lef_pins(&lef, cell)?;
        if outputs.len() != 1 {
            bail!("{cell} has {} outputs; only single-output cells are characterised", outputs.len());
        }
        jobs.push(run.decks.truth_job(cell, &inputs, &outputs, &point)?);
        pins.push((inputs, outputs[0].clone()));
    }
    let results = run.pool.run_all_ok("truth tables", &jobs)?;

    let mut infos = Vec::new();
    for ((cell, (inputs, output)), measures) in run.flow.cells.iter().zip(pins).zip(results) {
        let truth = TruthTable::from_run(&inputs, &output, &measures, point.vdd)?;
        let stimuli = truth.stimuli(cell);
        if stimuli.is_empty() {
            bail!("{cell}: no input toggles the output");
        }
        let info = CellInfo {
            name: cell.clone(),
            function: truth.function(),
            area: lef_area(&lef, cell)?,
            kit_grid: read_cell_grid(&kit_liberty, cell)?,
            inputs,
            output,
            stimuli,
        };
        eprintln!("{cell}: {} = {}, {} stimuli, area {:.4} um2", info.output, info.function, info.stimuli.len(), info.area);
        infos.push(info);
    }
    run.save("cells.json", &infos)?;
    Ok(infos)
}
