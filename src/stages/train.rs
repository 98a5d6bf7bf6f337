// Snapshots, POD basis and DEIM

use crate::deck::StepRule;
use crate::model::{Family, Model, cell_family, requests_of, rows_of};
use crate::pod;
use crate::run::{Run, simulate};
use crate::stages::cells::CellInfo;
use crate::stages::grid::GridResult;
use crate::table::{KINDS, SHARE};
use anyhow::{Context, Result};
use nalgebra::DMatrix;

pub fn train(run: &Run, infos: &[CellInfo], grid_results: &[GridResult], step: StepRule) -> Result<Model> {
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
    let training = run.training_points();
    let mut columns = Vec::new();
    for (n, point) in training.iter().enumerate() {
        eprintln!("training point {}/{}: {}", n + 1, training.len(), point.label());
        columns.push(simulate(run, &format!("training {}", point.label()), point, &requests, step)?);
    }

    let t = &run.flow.training;
    let at = |vdd: usize, temp: usize| vdd * t.temp.len() + temp;
    let reference = at(t.vdd.len() / 2, t.temp.len() / 2);
    let interior: Vec<usize> = (1..t.vdd.len() - 1).flat_map(|v| (1..t.temp.len() - 1).map(move |c| (v, c))).map(|(v, c)| at(v, c)).collect();

    let mut families = Vec::new();
    for (kind, name) in KINDS.iter().enumerate() {
        let x = DMatrix::from_fn(rows.len(), training.len(), |r, c| columns[c][r].get(kind));
        let tolerances = pod::tolerances(&x, reference);
        let max_k = run.flow.model.max_order.min(training.len() - 1);
        let choice = pod::choose_order(&x, &tolerances, &interior, max_k, SHARE)?;
        let svd = pod::svd(&pod::scale_rows(&x, &tolerances))?;
        let basis = svd.u.columns(0, choice.k).into_owned();
        let indices = pod::deim(&basis)?;
        let amplification = pod::amplification(&basis, &indices)?;
        let energy = pod::energy_kept(&svd.singular, choice.k)?;
        eprintln!(
            "{name}: k = {}, energy kept {:.6}, amplification {:.2}, leave-one-out worst {:.3} of the bound{}",
            choice.k,
            energy,
            amplification,
            choice.worst_by_k[choice.k - 1],
            if choice.met { "" } else { " (share not met at any order)" }
        );
        families.push(Family {
            kind: name.to_string(),
            k: choice.k,
            met: choice.met,
            worst_by_k: choice.worst_by_k,
            energy,
            amplification,
            tolerances,
            basis: (0..basis.nrows()).map(|r| basis.row(r).iter().copied().collect()).collect(),
            indices,
        });
    }

    // Per-cell study on the same snapshots, reported beside the library-wide families
    let mut cell_families = Vec::new();
    if run.flow.model.per_cell_study {
        for info in infos {
            let cell_rows: Vec<usize> = (0..rows.len()).filter(|r| stimuli[rows[*r].stimulus].cell == info.name).collect();
            for (kind, family) in families.iter().enumerate() {
                let x = DMatrix::from_fn(rows.len(), training.len(), |r, c| columns[c][r].get(kind));
                let f = cell_family(&info.name, kind, cell_rows.clone(), &x, &family.tolerances, &interior, run.flow.model.max_order, SHARE)?;
                eprintln!("per-cell {} {}: k = {}, amplification {:.2}, leave-one-out worst {:.3} of the bound", f.cell, f.kind, f.k, f.amplification, f.worst_by_k[f.k - 1]);
                cell_families.push(f);
            }
        }
    }
    let model = Model { run: run.run_id.clone(), digest: run.digest.clone(), step, stimuli, grids, rows, training, reference, interior, families, cell_families };
    run.save("model.json", &model)?;
    Ok(model)
}
