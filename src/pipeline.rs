// Whole flow

use crate::flow::Target;
use crate::model::{Model, select};
use crate::pending::{Miss, arc_prefix, cell_misses, check_misses, omitted_arcs, omitted_cells};
use crate::report::{inversion_report, paths_report, report};
use crate::run::Run;
use crate::stages::cells::cells;
use crate::stages::grid::grids;
use crate::stages::inversion::inversion;
use crate::stages::paths::{path_gate, paths};
use crate::stages::predict::{liberty, predict};
use crate::stages::step::step_study;
use crate::stages::train::train;
use crate::stages::verify::{gate, misses, process_grid_misses, verify};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;

/// Arcs and cells left out at each process of a flow, keyed by process, with a cell miss at every
/// corner of that process for each cell left out there. The first basis is the flow's own.
pub fn omissions(flow: &str, models: &[Model], targets: &[Target], missed: &mut Vec<Miss>) -> BTreeMap<String, Vec<String>> {
    let mut out = BTreeMap::new();
    let Some(own) = models.first() else { return out };
    let mut cell_rows = Vec::new();
    for model in models {
        let prefix = arc_prefix(flow, &own.process, &model.process);
        let mut omitted = omitted_arcs(&prefix, missed);
        omitted.extend(omitted_cells(&model.stimuli, &omitted));
        let at_process: Vec<Target> = targets.iter().filter(|t| t.point.process == model.process).cloned().collect();
        cell_rows.extend(cell_misses(flow, &prefix, &model.stimuli, &at_process, missed));
        out.insert(model.process.clone(), omitted);
    }
    missed.extend(cell_rows);
    out
}

/// Runs every stage in order and fails when a gate is missed or a stage fails.
pub fn flow(run: &Run) -> Result<()> {
    let started = std::time::Instant::now();
    let infos = cells(run)?;
    let step = step_study(run, &infos)?;
    let grids = grids(run, &infos, step.rule)?;
    let models = train(run, &infos, &grids, &step)?;
    let own = &models[0];
    let mut predictions = Vec::new();
    for target in &run.targets {
        predictions.push(predict(run, select(&models, &target.point.process)?, &infos, target)?);
    }
    let mut verifications = Vec::new();
    for name in &run.flow.verify {
        let prediction = predictions.iter().find(|p| &p.target.name == name).context("verification point has no prediction")?;
        verifications.push(verify(run, select(&models, &prediction.target.point.process)?, prediction, Some(own))?);
    }

    // Write every library without the arcs that missed at its process
    let mut missed = misses(&run.flow.name, &grids, &models, &verifications);
    for process in &run.flow.training.joint {
        let accepted: Vec<crate::stages::grid::GridResult> = run.load(&format!("grids_{process}.json"))?;
        missed.extend(process_grid_misses(&run.flow.name, process, &accepted));
    }
    let omitted = omissions(&run.flow.name, &models, &run.targets, &mut missed);
    for prediction in &predictions {
        let process = &prediction.target.point.process;
        liberty(run, select(&models, process)?, &infos, prediction, &omitted[process])?;
    }

    // Time the paths on the written libraries
    // Time only the cells that every library holds, since OpenSTA cannot link a chain of a left-out cell
    let written: Vec<_> = infos.iter().filter(|info| !omitted.values().any(|o| o.contains(&info.name))).cloned().collect();
    let timed = paths(run, &written, &step);
    let paths_text = |depth: usize| match &timed {
        Ok((results, _)) => paths_report(&run.run_id, results, &run.flow.paths, depth),
        Err(err) => format!("{} Timed paths\n\nThe path stage failed: {err:#}\n", "#".repeat(depth)),
    };
    std::fs::write(run.out.join("paths.md"), paths_text(1))?;
    if let Ok((_, adder_misses)) = &timed {
        missed.extend(adder_misses.iter().cloned());
    }

    // Place the inversion supplies and worst corners
    let inverted = inversion(run, &models, &infos, timed.as_ref().ok().map(|(results, _)| results.as_slice()));
    if let Ok(result) = &inverted {
        std::fs::write(run.out.join("inversion.md"), inversion_report(run, result, 1))?;
    }
    let inversion_text = match &inverted {
        Ok(result) => inversion_report(run, result, 2),
        Err(err) => format!("## Inversion supply and worst corner\n\nThe inversion stage failed: {err:#}\n"),
    };

    let sections = format!("{}\n{inversion_text}", paths_text(2));
    let text = report(run, &models, &grids, &step, &predictions, &verifications, &missed, &sections, started.elapsed().as_secs_f64())?;
    println!("{text}");
    let mut failures = Vec::new();
    if let Err(err) = check_misses(run, &missed) {
        failures.push(format!("{err:#}"));
    }
    if let Err(err) = gate(&verifications) {
        failures.push(format!("{err:#}"));
    }
    match &timed {
        Ok((results, _)) => {
            if let Err(err) = path_gate(results) {
                failures.push(format!("{err:#}"));
            }
        }
        Err(err) => failures.push(format!("path stage: {err:#}")),
    }
    if let Err(err) = &inverted {
        failures.push(format!("inversion stage: {err:#}"));
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }
    Ok(())
}
