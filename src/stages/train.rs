// Snapshots, POD basis and DEIM

use crate::deck::{Point, StepRule, arc_entry};
use crate::greedy::{Greedy, Start, check_rows, greedy};
use crate::model::{Family, Model, cell_family, model_file, requests_of, rows_of};
use crate::stages::grid::process_acceptance;
use crate::pod;
use crate::run::{Run, simulate};
use crate::stages::cells::CellInfo;
use crate::stages::grid::GridResult;
use crate::stages::step::StepStudy;
use crate::table::{Entry, KINDS, SHARE};
use anyhow::{Context, Result, ensure};
use nalgebra::DMatrix;

/// Snapshot matrix of one kind: a row for every entry, a column for every training point.
pub fn snapshot_matrix(columns: &[Vec<Entry>], rows: usize, kind: usize) -> DMatrix<f64> {
    DMatrix::from_fn(rows, columns.len(), |r, c| columns[c][r].get(kind))
}

/// Interior columns of one block of training points, supplies outer and temperatures inner.
pub fn interior_columns(supplies: usize, temps: usize, offset: usize) -> Vec<usize> {
    (1..supplies.saturating_sub(1)).flat_map(|v| (1..temps.saturating_sub(1)).map(move |c| offset + v * temps + c)).collect()
}

/// Order, basis, DEIM rows and amplification of one kind from its snapshots, printed under a label.
pub fn family(label: &str, kind: &str, x: &DMatrix<f64>, tolerances: Vec<f64>, interior: &[usize], max_order: usize) -> Result<Family> {
    ensure!(x.ncols() >= 2, "{label} has {} snapshot columns, and at least 2 are needed", x.ncols());
    let max_k = max_order.min(x.ncols() - 1);
    let choice = pod::choose_order(x, &tolerances, interior, max_k, SHARE).with_context(|| format!("order of {label}"))?;
    let svd = pod::svd(&pod::scale_rows(x, &tolerances))?;
    let basis = svd.u.columns(0, choice.k).into_owned();
    let indices = pod::deim(&basis)?;
    let amplification = pod::amplification(&basis, &indices)?;
    let energy = pod::energy_kept(&svd.singular, choice.k)?;
    eprintln!(
        "{label}: k = {}, energy kept {:.6}, amplification {:.2}, leave-one-out worst {:.3} of the bound{}",
        choice.k,
        energy,
        amplification,
        choice.worst_by_k[choice.k - 1],
        if choice.met { "" } else { " (share not met at any order)" }
    );
    Ok(Family {
        kind: kind.to_string(),
        k: choice.k,
        met: choice.met,
        worst_by_k: choice.worst_by_k,
        energy,
        amplification,
        tolerances,
        basis: (0..basis.nrows()).map(|r| basis.row(r).iter().copied().collect()).collect(),
        indices,
    })
}

/// Trains the flow's own basis, and the joint basis of every process that the flow trains jointly.
/// The own basis comes first, and then one copy of the joint basis for each joint process.
pub fn train(run: &Run, infos: &[CellInfo], grid_results: &[GridResult], study: &StepStudy) -> Result<Vec<Model>> {
    let step = study.rule;
    let mut stimuli = Vec::new();
    let mut grids = Vec::new();
    for info in infos {
        let grid = &grid_results.iter().find(|g| g.cell == info.name).context("cell has no grid")?.grid;
        for stimulus in &info.stimuli {
            stimuli.push(stimulus.clone());
            grids.push(grid.clone());
        }
    }
    let rows = rows_of(&grids);
    let requests = requests_of(&rows, &stimuli, &grids);

    // Remove the bases of an earlier training first, so that a stopped run leaves none to mix with new ones
    for process in run.flow.processes() {
        let path = run.out.join(model_file(&run.flow.process, &process));
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("removing the old basis {}", path.display()))?;
        }
    }

    let training = run.training_points();
    let mut columns = Vec::new();
    for (n, point) in training.iter().enumerate() {
        eprintln!("training point {}/{}: {}", n + 1, training.len(), point.label());
        columns.push(simulate(run, &format!("training {}", point.label()), point, &requests, step)?);
    }

    let t = &run.flow.training;
    let reference = t.vdd.len() / 2 * t.temp.len() + t.temp.len() / 2;
    let interior = interior_columns(t.vdd.len(), t.temp.len(), 0);

    // Own basis
    let mut families = Vec::new();
    for (kind, name) in KINDS.iter().enumerate() {
        let x = snapshot_matrix(&columns, rows.len(), kind);
        families.push(family(name, name, &x, pod::tolerances(&x, reference), &interior, run.flow.model.max_order)?);
    }

    // Per-cell study on the same snapshots, reported beside the library-wide families
    let mut cell_families = Vec::new();
    if run.flow.model.per_cell_study {
        for info in infos {
            let cell_rows: Vec<usize> = (0..rows.len()).filter(|r| stimuli[rows[*r].stimulus].cell == info.name).collect();
            for (kind, family) in families.iter().enumerate() {
                let x = snapshot_matrix(&columns, rows.len(), kind);
                let f = cell_family(&info.name, kind, cell_rows.clone(), &x, &family.tolerances, &interior, run.flow.model.max_order, SHARE)?;
                eprintln!("per-cell {} {}: k = {}, amplification {:.2}, leave-one-out worst {:.3} of the bound", f.cell, f.kind, f.k, f.amplification, f.worst_by_k[f.k - 1]);
                cell_families.push(f);
            }
        }
    }
    let own = Model {
        run: run.run_id.clone(),
        digest: run.digest.clone(),
        process: run.flow.process.clone(),
        snapshots: vec![run.flow.process.clone()],
        step,
        stimuli: stimuli.clone(),
        grids: grids.clone(),
        rows: rows.clone(),
        training: training.clone(),
        reference,
        interior: interior.clone(),
        families,
        cell_families,
    };
    run.save("model.json", &own)?;
    let mut models = vec![own];
    if t.joint.is_empty() {
        return Ok(models);
    }

    // One joint basis for each joint process, from the own snapshots and its own greedy ones
    for process in &t.joint {
        let rule = study.rule_at(&run.flow.process, process)?;
        let accepted = process_acceptance(run, infos, grid_results, process, rule)?;
        let missed: Vec<&str> = accepted.iter().filter(|g| !g.accepted).map(|g| g.cell.as_str()).collect();
        if !missed.is_empty() {
            eprintln!("warning: the grids of {} miss the interpolation share at the extreme {process} points, and the {process} verification decides", missed.join(", "));
        }
        let greedy = joint_greedy(run, process, rule, &models[0], &columns, &requests)?;
        let mut points = training.clone();
        let candidates = run.training_points_at(process);
        points.extend(greedy.chosen.iter().map(|c| candidates[*c].clone()));
        let joint = Model {
            run: run.run_id.clone(),
            digest: run.digest.clone(),
            process: process.clone(),
            snapshots: vec![run.flow.process.clone(), process.clone()],
            step: rule,
            stimuli: stimuli.clone(),
            grids: grids.clone(),
            rows: rows.clone(),
            training: points,
            reference,
            interior: models[0].interior.clone(),
            families: greedy.families.clone(),
            cell_families: Vec::new(),
        };
        run.save(&greedy_file(process), &greedy)?;
        run.save(&model_file(&run.flow.process, process), &joint)?;
        models.push(joint);
    }
    Ok(models)
}

/// File of the greedy training of one joint process.
pub fn greedy_file(process: &str) -> String {
    format!("greedy_{process}.json")
}

/// Greedy snapshots of one joint process at the flow's training points, starting from the own snapshots.
fn joint_greedy(run: &Run, process: &str, rule: StepRule, own: &Model, columns: &[Vec<Entry>], requests: &[(crate::deck::Stimulus, f64, f64)]) -> Result<Greedy> {
    let points = run.training_points_at(process);
    let sizes: Vec<(usize, usize)> = own.grids.iter().map(|g| (g.slews.len(), g.loads.len())).collect();
    let start = Start {
        process,
        base: columns,
        tolerances: &own.families.iter().map(|f| f.tolerances.clone()).collect::<Vec<_>>(),
        labels: points.iter().map(Point::label).collect(),
        check_rows: check_rows(&sizes),
        max_order: run.flow.model.max_order,
        share: SHARE,
        floors: own.families.iter().map(|f| f.worst_by_k[f.k - 1]).collect(),
    };
    eprintln!("greedy training at {process}: {} candidates, {} check rows of {}", points.len(), start.check_rows.len(), own.rows.len());
    let mut round = 0;
    greedy(&start, |asked| {
        round += 1;
        let mut jobs = Vec::new();
        for (candidate, rows) in asked {
            for row in rows {
                let (stimulus, slew, load) = &requests[*row];
                jobs.push(run.decks.arc_job_with(stimulus, &points[*candidate], *slew, *load, rule)?);
            }
        }
        let results = run.pool.run_all_ok(&format!("greedy {process} batch {round}"), &jobs)?;
        let mut results = results.iter();
        let mut out = Vec::new();
        for (candidate, rows) in asked {
            let mut values = Vec::new();
            for row in rows {
                let measures = results.next().context("fewer results than decks")?;
                values.push(arc_entry(&requests[*row].0, measures).with_context(|| format!("{} row {row}", points[*candidate].label()))?);
            }
            out.push(values);
        }
        Ok(out)
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn interior_columns_leave_out_the_edges_of_each_block() {
        // 5 supplies by 4 temperatures: supplies 1-3 and temperatures 1-2 are interior
        assert_eq!(interior_columns(5, 4, 0), vec![5, 6, 9, 10, 13, 14]);
        assert_eq!(interior_columns(5, 4, 20), vec![25, 26, 29, 30, 33, 34]);
        assert_eq!(interior_columns(3, 3, 0), vec![4]);
        assert!(interior_columns(2, 4, 0).is_empty());
    }
}
