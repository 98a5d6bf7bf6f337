// Trained model and its rebuild

use crate::bend::{Bent, bend_table};
use crate::deck::{PROCESSES, Point, StepRule, Stimulus};
use crate::logic::{WrittenArc, default_table};
use crate::pod;
use crate::table::{Entry, Grid, KINDS, Table, tables_of};
use anyhow::{Context, Result, bail, ensure};
use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Row {
    pub stimulus: usize,
    pub slew: usize,
    pub load: usize,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Family {
    pub kind: String,
    pub k: usize,
    pub met: bool,
    pub worst_by_k: Vec<f64>,
    pub energy: f64,
    pub amplification: f64,
    pub tolerances: Vec<f64>,
    pub basis: Vec<Vec<f64>>,
    pub indices: Vec<usize>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Model {
    pub run: String,
    pub digest: String,
    /// Process whose targets this basis serves
    pub process: String,
    /// Processes whose snapshots built the basis, in column order
    pub snapshots: Vec<String>,
    pub step: StepRule,
    pub stimuli: Vec<Stimulus>,
    pub grids: Vec<Grid>,
    pub rows: Vec<Row>,
    pub training: Vec<Point>,
    pub reference: usize,
    pub interior: Vec<usize>,
    pub families: Vec<Family>,
    #[serde(default)]
    pub cell_families: Vec<CellFamily>,
}

/// One table kind of one cell, reduced on the cell's rows only.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellFamily {
    pub cell: String,
    pub kind: String,
    pub rows: Vec<usize>,
    pub k: usize,
    pub met: bool,
    pub worst_by_k: Vec<f64>,
    pub energy: f64,
    pub amplification: f64,
    pub basis: Vec<Vec<f64>>,
    pub indices: Vec<usize>,
}

impl Model {
    /// Name of the basis: its one process, or joint when several processes built it.
    pub fn basis(&self) -> String {
        match self.snapshots.as_slice() {
            [one] => one.clone(),
            _ => "joint".to_string(),
        }
    }

    /// Basis name with the processes of its snapshots, for reports.
    pub fn basis_label(&self) -> String {
        match self.snapshots.as_slice() {
            [one] => one.clone(),
            many => format!("joint ({})", many.join(", ")),
        }
    }
}

/// File of the basis that serves one process: model.json for the flow's own, model_PROCESS.json for another.
pub fn model_file(own: &str, process: &str) -> String {
    if process == own { "model.json".to_string() } else { format!("model_{process}.json") }
}

/// Checks that a basis file serves the process that it was loaded for, and that its snapshots are named kit corners.
pub fn check_basis(model: &Model, process: &str) -> Result<()> {
    ensure!(PROCESSES.contains(&model.process.as_str()), "basis file names process \"{}\", which is none of the kit's corners ({})", model.process, PROCESSES.join(", "));
    ensure!(model.process == process, "basis file serves process {}, but was loaded for {process}", model.process);
    ensure!(!model.snapshots.is_empty(), "basis file for {process} names no snapshot processes");
    for name in &model.snapshots {
        ensure!(PROCESSES.contains(&name.as_str()), "basis file for {process} names snapshot process \"{name}\", which is none of the kit's corners");
    }
    ensure!(model.snapshots.contains(&model.process), "basis file for {process} holds no snapshot of {process} (only {})", model.snapshots.join(", "));
    if let Some(point) = model.training.iter().find(|p| !model.snapshots.contains(&p.process)) {
        bail!("basis file for {process} has a training point at {}, outside its snapshot processes {}", point.process, model.snapshots.join(", "));
    }
    Ok(())
}

/// Checks that a joint basis comes from the same training run, kit, grids and stimuli as the own basis.
pub fn check_joint(own: &Model, joint: &Model) -> Result<()> {
    let process = &joint.process;
    ensure!(joint.run == own.run, "basis for {process} comes from run \"{}\", but the basis for {} from run \"{}\" (run ebcor train again)", joint.run, own.process, own.run);
    ensure!(joint.digest == own.digest, "basis for {process} was trained on kit digest {}, but the basis for {} on {}", joint.digest, own.process, own.digest);
    ensure!(joint.stimuli == own.stimuli, "basis for {process} holds {} stimuli that differ from the {} of the basis for {}", joint.stimuli.len(), own.stimuli.len(), own.process);
    ensure!(joint.grids == own.grids, "basis for {process} has other grids than the basis for {}", own.process);
    Ok(())
}

/// The basis that serves a process, or an error that names the process and the bases there are.
pub fn select<'a>(models: &'a [Model], process: &str) -> Result<&'a Model> {
    models.iter().find(|m| m.process == process).with_context(|| {
        let served: Vec<&str> = models.iter().map(|m| m.process.as_str()).collect();
        format!("no basis serves process {process}: the flow has bases for {} only, so a {process} target cannot be predicted", if served.is_empty() { "no process".to_string() } else { served.join(", ") })
    })
}

/// Basis, order and DEIM rows of one kind over a subset of the snapshot rows.
pub fn cell_family(cell: &str, kind: usize, rows: Vec<usize>, x: &DMatrix<f64>, tolerances: &[f64], interior: &[usize], max_order: usize, share: f64) -> Result<CellFamily> {
    ensure!(!rows.is_empty(), "{cell} has no rows");
    let sub = x.select_rows(rows.iter());
    let tol: Vec<f64> = rows.iter().map(|r| tolerances[*r]).collect();
    let max_k = max_order.min(x.ncols() - 1);
    let choice = pod::choose_order(&sub, &tol, interior, max_k, share).with_context(|| format!("order of {cell} {}", KINDS[kind]))?;
    let svd = pod::svd(&pod::scale_rows(&sub, &tol))?;
    let basis = svd.u.columns(0, choice.k).into_owned();
    let indices = pod::deim(&basis)?;
    Ok(CellFamily {
        cell: cell.to_string(),
        kind: KINDS[kind].to_string(),
        rows,
        k: choice.k,
        met: choice.met,
        worst_by_k: choice.worst_by_k,
        energy: pod::energy_kept(&svd.singular, choice.k)?,
        amplification: pod::amplification(&basis, &indices)?,
        basis: (0..basis.nrows()).map(|r| basis.row(r).iter().copied().collect()).collect(),
        indices,
    })
}

pub fn matrix(rows: &[Vec<f64>]) -> DMatrix<f64> {
    let columns = rows.first().map_or(0, Vec::len);
    DMatrix::from_fn(rows.len(), columns, |r, c| rows[r][c])
}

pub fn rows_of(grids: &[Grid]) -> Vec<Row> {
    let mut rows = Vec::new();
    for (stimulus, grid) in grids.iter().enumerate() {
        for slew in 0..grid.slews.len() {
            for load in 0..grid.loads.len() {
                rows.push(Row { stimulus, slew, load });
            }
        }
    }
    rows
}

pub fn requests_of(rows: &[Row], stimuli: &[Stimulus], grids: &[Grid]) -> Vec<(Stimulus, f64, f64)> {
    rows.iter().map(|r| (stimuli[r.stimulus].clone(), grids[r.stimulus].slews[r.slew], grids[r.stimulus].loads[r.load])).collect()
}

pub fn full_requests(stimulus: &Stimulus, grid: &Grid) -> Vec<(Stimulus, f64, f64)> {
    let mut out = Vec::new();
    for slew in &grid.slews {
        for load in &grid.loads {
            out.push((stimulus.clone(), *slew, *load));
        }
    }
    out
}

pub fn centre_requests(stimulus: &Stimulus, grid: &Grid) -> Vec<(Stimulus, f64, f64)> {
    let mut out = Vec::new();
    for i in 0..grid.slews.len() - 1 {
        for j in 0..grid.loads.len() - 1 {
            out.push((stimulus.clone(), (grid.slews[i] + grid.slews[i + 1]) / 2.0, (grid.loads[j] + grid.loads[j + 1]) / 2.0));
        }
    }
    out
}

/// Rebuilds every entry from the simulated DEIM rows, keeping those rows as measured.
pub fn rebuild(model: &Model, measured: &BTreeMap<usize, Entry>) -> Result<Vec<Entry>> {
    let mut values = vec![[0.0f64; 4]; model.rows.len()];
    for (kind, family) in model.families.iter().enumerate() {
        let basis = DMatrix::from_fn(family.basis.len(), family.k, |r, c| family.basis[r][c]);
        let sampled: Vec<f64> = family.indices.iter().map(|i| measured[i].get(kind) / family.tolerances[*i]).collect();
        let scaled = pod::reconstruct(&basis, &family.indices, &sampled)?;
        for row in 0..model.rows.len() {
            values[row][kind] = scaled[row] * family.tolerances[row];
        }
    }
    Ok(values
        .iter()
        .enumerate()
        .map(|(row, v)| measured.get(&row).copied().unwrap_or(Entry { cell_rise: v[0], cell_fall: v[1], rise_transition: v[2], fall_transition: v[3] }))
        .collect())
}

pub fn deim_rows(model: &Model) -> Vec<usize> {
    model.families.iter().flat_map(|f| f.indices.iter().copied()).collect::<BTreeSet<_>>().into_iter().collect()
}

/// Model rows of one stimulus, in table order.
pub fn stimulus_rows(model: &Model, stimulus: usize) -> Vec<usize> {
    (0..model.rows.len()).filter(|r| model.rows[*r].stimulus == stimulus).collect()
}

/// Values of an arc at every entry: its own stimulus, or the default over its members.
pub fn arc_values(model: &Model, arc: &WrittenArc, entries: &[Entry]) -> Result<Vec<Entry>> {
    let tables: Vec<Vec<Entry>> = arc.members.iter().map(|m| stimulus_rows(model, *m).iter().map(|r| entries[*r]).collect()).collect();
    let members: Vec<(&Grid, &[Entry])> = arc.members.iter().zip(&tables).map(|(m, values)| (&model.grids[*m], values.as_slice())).collect();
    default_table(&members).with_context(|| arc.key())
}

/// Tables of an arc as the Liberty writer puts them out, in KINDS order: its own stimulus's, or
/// the default over its members with the index points that its bends need (src/bend.rs).
pub fn arc_tables(model: &Model, arc: &WrittenArc, entries: &[Entry]) -> Result<Vec<Bent>> {
    if arc.members.len() == 1 {
        let values = arc_values(model, arc, entries)?;
        return Ok(tables_of(&model.grids[arc.members[0]], &values).into_iter().map(|table| Bent { table, added: (0, 0), before: 0.0, after: 0.0 }).collect());
    }
    let members: Vec<Vec<Table>> = arc.members.iter().map(|m| tables_of(&model.grids[*m], &stimulus_rows(model, *m).iter().map(|r| entries[*r]).collect::<Vec<_>>())).collect();
    (0..KINDS.len())
        .map(|kind| bend_table(&members.iter().map(|tables| &tables[kind]).collect::<Vec<_>>()).with_context(|| format!("{} {}", arc.key(), KINDS[kind])))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cell_family_uses_only_its_rows() {
        // Rows 0-2 belong to another cell and grow with the column, rows 3-5 are one shape times a
        // factor, so one mode rebuilds them exactly and the order is 1
        let x = DMatrix::from_fn(6, 5, |r, c| if r < 3 { (r + 1) as f64 * (c * c + 1) as f64 } else { (r as f64 - 2.0) * 0.1 * (1.0 + 0.2 * c as f64) });
        let tolerances: Vec<f64> = (0..6).map(|r| crate::table::bound(x[(r, 2)])).collect();
        let family = cell_family("b", 1, vec![3, 4, 5], &x, &tolerances, &[1, 2, 3], 3, 0.4).unwrap();
        assert_eq!(family.k, 1);
        assert!(family.met);
        assert_eq!(family.basis.len(), 3);
        assert!(family.indices.len() == 1 && family.indices[0] < 3, "{:?}", family.indices);
        assert_eq!(family.kind, "cell_fall");
        assert!(cell_family("b", 1, Vec::new(), &x, &tolerances, &[1], 3, 0.4).is_err());
    }
}
