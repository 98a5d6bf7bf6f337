// Whole flow

use crate::pending::{cell_misses, check_misses, omitted_arcs, omitted_cells};
use crate::report::{inversion_report, paths_report, report};
use crate::run::Run;
use crate::stages::cells::cells;
use crate::stages::grid::grids;
use crate::stages::inversion::inversion;
use crate::stages::paths::{path_gate, paths};
use crate::stages::predict::{liberty, predict};
use crate::stages::step::step_study;
use crate::stages::train::train;
use crate::stages::verify::{gate, misses, verify};
use anyhow::{Context, Result, bail};

/// Runs every stage in order and fails when a gate is missed or a stage fails.
pub fn flow(run: &Run) -> Result<()> {
    let started = std::time::Instant::now();
    let infos = cells(run)?;
    let step = step_study(run, &infos)?;
    let grids = grids(run, &infos, step.rule)?;
    let model = train(run, &infos, &grids, step.rule)?;
    let mut predictions = Vec::new();
    for target in &run.targets {
        predictions.push(predict(run, &model, &infos, target)?);
    }
    let mut verifications = Vec::new();
    for name in &run.flow.verify {
        let prediction = predictions.iter().find(|p| &p.target.name == name).context("verification point has no prediction")?;
        verifications.push(verify(run, &model, prediction)?);
    }

    // Write every library without the arcs that missed
    let mut missed = misses(&run.flow.name, &grids, &model, &verifications);
    let mut omitted = omitted_arcs(&run.flow.name, &missed);
    omitted.extend(omitted_cells(&model.stimuli, &omitted));
    missed.extend(cell_misses(&run.flow.name, &model.stimuli, &run.targets, &missed));
    for prediction in &predictions {
        liberty(run, &model, &infos, prediction, &omitted)?;
    }

    // Time the paths on the written libraries
    // Time only the cells that the libraries hold, since OpenSTA cannot link a chain of a left-out cell
    let written: Vec<_> = infos.iter().filter(|info| !omitted.contains(&info.name)).cloned().collect();
    let timed = paths(run, &written, step.rule);
    let paths_text = |depth: usize| match &timed {
        Ok((results, _)) => paths_report(&run.run_id, results, &run.flow.paths, depth),
        Err(err) => format!("{} Timed paths\n\nThe path stage failed: {err:#}\n", "#".repeat(depth)),
    };
    std::fs::write(run.out.join("paths.md"), paths_text(1))?;
    if let Ok((_, adder_misses)) = &timed {
        missed.extend(adder_misses.iter().cloned());
    }

    // Place the inversion supplies and worst corners
    let inverted = inversion(run, &model, &infos, timed.as_ref().ok().map(|(results, _)| results.as_slice()));
    if let Ok(result) = &inverted {
        std::fs::write(run.out.join("inversion.md"), inversion_report(run, result, 1))?;
    }
    let inversion_text = match &inverted {
        Ok(result) => inversion_report(run, result, 2),
        Err(err) => format!("## Inversion supply and worst corner\n\nThe inversion stage failed: {err:#}\n"),
    };

    let sections = format!("{}\n{inversion_text}", paths_text(2));
    let text = report(run, &model, &grids, &step, &predictions, &verifications, &missed, &sections, started.elapsed().as_secs_f64())?;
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
