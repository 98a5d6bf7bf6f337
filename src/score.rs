// Unseen-point scores and subsample baselines

use crate::deck::{Stimulus, number};
use crate::logic::{WrittenArc, arc_label, largest};
use crate::lookup::lookup_entry;
use crate::model::{Model, arc_tables, arc_values, matrix, stimulus_rows};
use crate::pod;
use crate::table::{Entry, KINDS, error_in_bounds, tables_of};
use anyhow::{Context, Result, bail, ensure};
use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;

/// Worst of the four quantities in units of the bound.
pub fn entry_error(value: &Entry, reference: &Entry) -> f64 {
    greatest((0..4).map(|k| error_in_bounds(value.get(k), reference.get(k))))
}

/// Largest of a set of errors, NaN when any is NaN, so that a garbled value never reads as met.
pub fn greatest(values: impl IntoIterator<Item = f64>) -> f64 {
    values.into_iter().fold(0.0, |worst, value| if value.is_nan() || worst.is_nan() { f64::NAN } else { worst.max(value) })
}

/// Worst error in units of the bound, with its position. Ties keep the first, and a NaN wins.
pub fn worst_of(errors: &[(f64, String)]) -> (f64, String) {
    let mut worst = (0.0_f64, String::from("none"));
    for (error, at) in errors {
        if worst.0.is_nan() {
            break;
        }
        if error.is_nan() || *error > worst.0 {
            worst = (*error, at.clone());
        }
    }
    worst
}

/// Rows at the centres of k equal blocks of n rows.
pub fn uniform_indices(n: usize, k: usize) -> Result<Vec<usize>> {
    ensure!(k >= 1 && k <= n, "cannot place {k} uniform rows among {n}");
    Ok((0..k).map(|i| (2 * i + 1) * n / (2 * k)).collect())
}

/// One table kind rebuilt over a set of rows from its values at sampled rows.
#[derive(Clone, Debug)]
pub struct Part {
    pub kind: usize,
    pub rows: Vec<usize>,
    pub basis: DMatrix<f64>,
    pub tolerances: Vec<f64>,
    pub indices: Vec<usize>,
}

impl Part {
    /// Model rows that this part samples.
    pub fn sampled(&self) -> impl Iterator<Item = usize> + '_ {
        self.indices.iter().map(|i| self.rows[*i])
    }
}

/// Entries rebuilt by a set of parts from direct values, with the rows that they sample.
#[derive(Clone, Debug)]
pub struct Rebuilt {
    pub entries: Vec<Entry>,
    pub simulated: BTreeSet<usize>,
    pub singular: Vec<String>,
}

/// Rebuilds every entry from the direct values at the sampled rows, as a prediction would.
///
/// One deck gives all four kinds, so every sampled row keeps its measured entry in every kind.
/// A part whose sampled basis is singular leaves its values NaN and is named in `singular`.
pub fn rebuild_parts(parts: &[Part], direct: &[Entry]) -> Result<Rebuilt> {
    let rows = direct.len();
    let mut values = vec![[f64::NAN; 4]; rows];
    let mut covered = vec![[0usize; 4]; rows];
    let mut singular = Vec::new();
    for part in parts {
        ensure!(part.kind < 4, "kind {} is no table kind", part.kind);
        ensure!(part.rows.len() == part.basis.nrows() && part.rows.len() == part.tolerances.len(), "part over {} rows has a basis of {} rows", part.rows.len(), part.basis.nrows());
        for row in &part.rows {
            ensure!(*row < rows, "row {row} is outside {rows} direct entries");
            covered[*row][part.kind] += 1;
        }
        let sampled: Vec<f64> = part.indices.iter().map(|i| direct[part.rows[*i]].get(part.kind) / part.tolerances[*i]).collect();
        match pod::reconstruct(&part.basis, &part.indices, &sampled) {
            Ok(scaled) => {
                for (local, row) in part.rows.iter().enumerate() {
                    values[*row][part.kind] = scaled[local] * part.tolerances[local];
                }
            }
            Err(err) => singular.push(format!("{} over {} rows: {err:#}", KINDS[part.kind], part.rows.len())),
        }
    }
    if let Some(row) = (0..rows).find(|r| covered[*r] != [1; 4]) {
        bail!("row {row} is covered {:?} times by the parts, once in each kind is needed", covered[row]);
    }
    let simulated: BTreeSet<usize> = parts.iter().flat_map(|p| p.sampled()).collect();
    let entries = (0..rows)
        .map(|row| {
            if simulated.contains(&row) {
                direct[row]
            } else {
                let v = values[row];
                Entry { cell_rise: v[0], cell_fall: v[1], rise_transition: v[2], fall_transition: v[3] }
            }
        })
        .collect();
    Ok(Rebuilt { entries, simulated, singular })
}

/// Error of one quantity, in units of the bound, on an arc and, on the grid, at the model rows of its members.
#[derive(Clone, Debug, PartialEq)]
pub struct Scored {
    pub arc: usize,
    pub rows: Vec<usize>,
    pub kind: usize,
    pub error: f64,
    pub at: String,
}

/// Worst error of one arc or cell on and off the grid, in units of the bound.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Worst {
    pub name: String,
    pub on_grid: f64,
    pub on_grid_at: String,
    pub off_grid: f64,
    pub off_grid_at: String,
}

impl Worst {
    pub fn of<'a>(name: String, on: impl Iterator<Item = &'a Scored>, off: impl Iterator<Item = &'a Scored>) -> Worst {
        let (on_grid, on_grid_at) = worst_scored(on);
        let (off_grid, off_grid_at) = worst_scored(off);
        Worst { name, on_grid, on_grid_at, off_grid, off_grid_at }
    }

    /// Worst on and off the grid over several, each side with its own position.
    pub fn over<'a>(name: String, items: impl IntoIterator<Item = &'a Worst>) -> Worst {
        let items: Vec<&Worst> = items.into_iter().collect();
        let (on_grid, on_grid_at) = worst_of(&items.iter().map(|w| (w.on_grid, w.on_grid_at.clone())).collect::<Vec<_>>());
        let (off_grid, off_grid_at) = worst_of(&items.iter().map(|w| (w.off_grid, w.off_grid_at.clone())).collect::<Vec<_>>());
        Worst { name, on_grid, on_grid_at, off_grid, off_grid_at }
    }

    pub fn worst(&self) -> f64 {
        greatest([self.on_grid, self.off_grid])
    }

    pub fn worst_at(&self) -> &str {
        if self.off_grid.is_nan() || self.off_grid > self.on_grid { &self.off_grid_at } else { &self.on_grid_at }
    }
}

/// Largest error with its position. Ties keep the first, and a NaN wins.
pub fn worst_scored<'a>(scores: impl IntoIterator<Item = &'a Scored>) -> (f64, String) {
    worst_of(&scores.into_iter().map(|s| (s.error, s.at.clone())).collect::<Vec<_>>())
}

/// Worst of every arc, in the order of the arc list.
pub fn arc_worst(arcs: &[WrittenArc], on: &[Scored], off: &[Scored]) -> Vec<Worst> {
    (0..arcs.len()).map(|a| Worst::of(arcs[a].key(), on.iter().filter(|s| s.arc == a), off.iter().filter(|s| s.arc == a))).collect()
}

/// Worst of every cell over its arcs, in the order of the cell list.
pub fn cell_worst(cells: &[String], arcs: &[WrittenArc], on: &[Scored], off: &[Scored]) -> Vec<Worst> {
    cells.iter().map(|c| Worst::of(c.clone(), on.iter().filter(|s| &arcs[s.arc].cell == c), off.iter().filter(|s| &arcs[s.arc].cell == c))).collect()
}

/// Summary of a rebuild scheme at one verified point.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Baseline {
    pub name: String,
    pub runs: usize,
    pub unseen: usize,
    pub worst_on_grid: f64,
    pub worst_on_grid_at: String,
    pub worst_off_grid: f64,
    pub worst_off_grid_at: String,
    pub cells: Vec<Worst>,
    pub singular: Vec<String>,
    #[serde(default)]
    pub arcs: Vec<Worst>,
}

/// Worst on and off the grid over the arcs that are not left out.
pub fn worst_kept(arcs: &[Worst], omitted: &[String]) -> Worst {
    let kept: Vec<&Worst> = arcs.iter().filter(|a| !omitted.contains(&a.name)).collect();
    Worst::over(format!("{} of {} arcs", kept.len(), arcs.len()), kept)
}

/// Errors of rebuilt entries against direct ones at every row that the scheme did not sample.
pub fn unseen_errors(rebuilt: &Rebuilt, direct: &[Entry], label: impl Fn(usize, usize) -> (usize, String)) -> Vec<Scored> {
    let mut out = Vec::new();
    for (row, (value, truth)) in rebuilt.entries.iter().zip(direct).enumerate() {
        if rebuilt.simulated.contains(&row) {
            continue;
        }
        for kind in 0..4 {
            let (arc, at) = label(row, kind);
            out.push(Scored { arc, rows: vec![row], kind, error: error_in_bounds(value.get(kind), truth.get(kind)), at });
        }
    }
    out
}

/// Direct values at the cell centres of one stimulus, in the order of `centre_requests`.
pub type Centres = Vec<((Stimulus, f64, f64), Entry)>;

/// Errors of rebuilt entries against direct runs for every written arc: on the grid at every
/// entry where some member row was not simulated, and at every cell centre by bilinear lookup.
pub fn score(model: &Model, arcs: &[WrittenArc], entries: &[Entry], simulated: &BTreeSet<usize>, direct: &[Entry], centres: &[Centres]) -> Result<(Vec<Scored>, Vec<Scored>)> {
    let (mut on, mut off) = (Vec::new(), Vec::new());
    for (a, arc) in arcs.iter().enumerate() {
        let first = arc.members[0];
        let grid = &model.grids[first];
        let rows: Vec<Vec<usize>> = arc.members.iter().map(|m| stimulus_rows(model, *m)).collect();
        let label = arc_label(&model.stimuli, arc);
        let written = arc_values(model, arc, entries)?;
        let truth = arc_values(model, arc, direct)?;
        for e in 0..written.len() {
            let members: Vec<usize> = rows.iter().map(|r| r[e]).collect();
            if members.iter().all(|r| simulated.contains(r)) {
                continue;
            }
            let row = &model.rows[members[0]];
            for kind in 0..4 {
                let at = format!("{label} {} slew {} load {}", KINDS[kind], number(grid.slews[row.slew]), number(grid.loads[row.load]));
                let error = error_in_bounds(written[e].get(kind), truth[e].get(kind));
                on.push(Scored { arc: a, rows: members.clone(), kind, error, at });
            }
        }

        // Off the grid, the default's direct value is the largest over its members at the centre
        // A default's tables carry the index points of its bends, as written; a rebuild that left
        // values that are no number is looked up on the plain grid, where they give NaN errors
        let finite = written.iter().all(|e| (0..4).all(|k| e.get(k).is_finite()));
        let tables = if arc.members.len() > 1 && finite { arc_tables(model, arc, entries)?.into_iter().map(|b| b.table).collect() } else { tables_of(grid, &written) };
        for c in 0..centres[first].len() {
            let (_, slew, load) = centres[first][c].0;
            let direct_centre = largest(&arc.members.iter().map(|m| centres[*m][c].1).collect::<Vec<_>>())?;
            let looked = lookup_entry(&tables, slew, load)?;
            for kind in 0..4 {
                let at = format!("{label} {} slew {} load {}", KINDS[kind], number(slew), number(load));
                off.push(Scored { arc: a, rows: Vec::new(), kind, error: error_in_bounds(looked.get(kind), direct_centre.get(kind)), at });
            }
        }
    }
    Ok((on, off))
}

/// Whether two selections both left a grid entry unseen. An entry of a default arc is unseen by
/// a selection unless the selection simulated every member row. An entry off the grid has no rows,
/// so every selection has simulated all of them and it is never counted.
pub fn unseen_by_both(rows: &[usize], first: &BTreeSet<usize>, second: &BTreeSet<usize>) -> bool {
    let unseen = |set: &BTreeSet<usize>| !rows.iter().all(|r| set.contains(r));
    unseen(first) && unseen(second)
}

/// Unseen grid entries of the stimuli, each counted once over its four kinds. Default arcs are left out.
pub fn stimulus_entries(on: &[Scored]) -> usize {
    on.iter().filter(|s| s.rows.len() == 1).count() / 4
}

/// Summary of a rebuild scheme: its runs and its worst errors over every arc and every cell.
pub fn baseline(name: &str, model: &Model, cells: &[String], arcs: &[WrittenArc], rebuilt: &Rebuilt, direct: &[Entry], centres: &[Centres]) -> Result<(Baseline, Vec<Scored>)> {
    let (on, off) = score(model, arcs, &rebuilt.entries, &rebuilt.simulated, direct, centres)?;
    let whole = Worst::of(name.to_string(), on.iter(), off.iter());
    let summary = Baseline {
        name: name.to_string(),
        runs: rebuilt.simulated.len(),
        unseen: stimulus_entries(&on),
        worst_on_grid: whole.on_grid,
        worst_on_grid_at: whole.on_grid_at,
        worst_off_grid: whole.off_grid,
        worst_off_grid_at: whole.off_grid_at,
        cells: cell_worst(cells, arcs, &on, &off),
        singular: rebuilt.singular.clone(),
        arcs: arc_worst(arcs, &on, &off),
    };
    Ok((summary, on))
}

/// Library-wide families with their rows placed uniformly instead of by DEIM.
pub fn uniform_parts(model: &Model) -> Result<Vec<Part>> {
    model
        .families
        .iter()
        .enumerate()
        .map(|(kind, f)| {
            Ok(Part {
                kind,
                rows: (0..model.rows.len()).collect(),
                basis: matrix(&f.basis),
                tolerances: f.tolerances.clone(),
                indices: uniform_indices(model.rows.len(), f.k)?,
            })
        })
        .collect()
}

/// Library-wide families with their own DEIM rows, as a prediction with that basis samples them.
pub fn family_parts(model: &Model) -> Result<Vec<Part>> {
    model
        .families
        .iter()
        .enumerate()
        .map(|(kind, f)| {
            ensure!(f.basis.len() == model.rows.len(), "{} basis has {} rows for {} entries", f.kind, f.basis.len(), model.rows.len());
            Ok(Part { kind, rows: (0..model.rows.len()).collect(), basis: matrix(&f.basis), tolerances: f.tolerances.clone(), indices: f.indices.clone() })
        })
        .collect()
}

/// One family for each cell and kind, as the per-cell study trained them.
pub fn cell_parts(model: &Model) -> Result<Vec<Part>> {
    model
        .cell_families
        .iter()
        .map(|f| {
            let kind = KINDS.iter().position(|k| *k == f.kind).with_context(|| format!("{} is no table kind", f.kind))?;
            Ok(Part {
                kind,
                rows: f.rows.clone(),
                basis: matrix(&f.basis),
                tolerances: f.rows.iter().map(|r| model.families[kind].tolerances[*r]).collect(),
                indices: f.indices.clone(),
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::written_arcs;

    #[test]
    fn uniform_rows_sit_at_block_centres() {
        // 10 rows in 3 blocks: centres 1.67, 5 and 8.33 round down
        assert_eq!(uniform_indices(10, 3).unwrap(), vec![1, 5, 8]);
        assert_eq!(uniform_indices(4, 4).unwrap(), vec![0, 1, 2, 3]);
        assert!(uniform_indices(3, 4).is_err());
        assert!(uniform_indices(3, 0).is_err());
    }

    fn entry(value: f64) -> Entry {
        Entry { cell_rise: value, cell_fall: 2.0 * value, rise_transition: 3.0 * value, fall_transition: 4.0 * value }
    }

    fn part(kind: usize, rows: Vec<usize>, basis: &[f64], indices: Vec<usize>) -> Part {
        let n = rows.len();
        Part { kind, rows, basis: DMatrix::from_column_slice(n, 1, basis), tolerances: vec![1.0; n], indices }
    }

    #[test]
    fn rebuilt_parts_keep_sampled_rows_and_scale_the_rest() {
        // Basis (1, 2, 3) sampled at row 1: a direct value v there gives v/2 times the basis
        let direct = vec![entry(1.0), entry(4.0), entry(9.0)];
        let parts: Vec<Part> = (0..4).map(|k| part(k, vec![0, 1, 2], &[1.0, 2.0, 3.0], vec![1])).collect();
        let rebuilt = rebuild_parts(&parts, &direct).unwrap();
        assert_eq!(rebuilt.simulated, BTreeSet::from([1]));
        assert_eq!(rebuilt.entries[1], direct[1]);
        assert!((rebuilt.entries[0].cell_rise - 2.0).abs() < 1e-12);
        assert!((rebuilt.entries[2].fall_transition - 24.0).abs() < 1e-12);

        // Unseen errors leave the sampled row out
        let errors = unseen_errors(&rebuilt, &direct, |row, kind| (0, format!("{row}/{kind}")));
        assert_eq!(errors.len(), 8);
        assert!(errors.iter().all(|s| !s.at.starts_with("1/")));
    }

    #[test]
    fn rebuilt_parts_scale_by_each_row_tolerance() {
        // Tolerances (1, 2, 4): row 1's 4 is 2 scaled, so the coefficient is 1 and row 2 is 3 x 4 = 12
        let direct = vec![entry(1.0), entry(4.0), entry(9.0)];
        let mut parts: Vec<Part> = (0..4).map(|k| part(k, vec![0, 1, 2], &[1.0, 2.0, 3.0], vec![1])).collect();
        for p in &mut parts {
            p.tolerances = vec![1.0, 2.0, 4.0];
        }
        let rebuilt = rebuild_parts(&parts, &direct).unwrap();
        assert!((rebuilt.entries[2].cell_rise - 12.0).abs() < 1e-12);
        assert!((rebuilt.entries[0].cell_rise - 1.0).abs() < 1e-12);
    }

    #[test]
    fn rebuilt_parts_refuse_a_row_covered_twice() {
        let direct = vec![entry(1.0), entry(4.0)];
        let mut parts: Vec<Part> = (0..4).map(|k| part(k, vec![0, 1], &[1.0, 2.0], vec![1])).collect();
        parts.push(part(0, vec![0, 1], &[1.0, 2.0], vec![1]));
        assert!(rebuild_parts(&parts, &direct).is_err());
    }

    #[test]
    fn rebuilt_parts_refuse_uncovered_rows() {
        let direct = vec![entry(1.0), entry(4.0)];
        let parts: Vec<Part> = (0..3).map(|k| part(k, vec![0, 1], &[1.0, 2.0], vec![1])).collect();
        assert!(rebuild_parts(&parts, &direct).is_err());
    }

    #[test]
    fn rebuilt_parts_name_a_singular_basis() {
        let direct = vec![entry(1.0), entry(4.0)];
        let mut parts: Vec<Part> = (0..4).map(|k| part(k, vec![0, 1], &[1.0, 2.0], vec![1])).collect();
        parts[2] = part(2, vec![0, 1], &[1.0, 0.0], vec![1]);
        let rebuilt = rebuild_parts(&parts, &direct).unwrap();
        assert_eq!(rebuilt.singular.len(), 1);
        assert!(rebuilt.entries[0].rise_transition.is_nan());
        assert!(!rebuilt.entries[0].cell_rise.is_nan());
    }

    fn scored(arc: usize, kind: usize, error: f64) -> Scored {
        Scored { arc, rows: Vec::new(), kind, error, at: format!("{arc}/{kind}/{error}") }
    }

    #[test]
    fn worst_scored_in_both_orders_and_with_nan() {
        let a = scored(0, 0, 0.3);
        let b = scored(0, 1, 0.7);
        assert_eq!(worst_scored([&a, &b]).0, 0.7);
        assert_eq!(worst_scored([&b, &a]).0, 0.7);
        let nan = scored(0, 2, f64::NAN);
        assert!(worst_scored([&a, &nan, &b]).0.is_nan());
        assert_eq!(worst_scored([]).1, "none");
    }

    fn stimulus(cell: &str) -> Stimulus {
        Stimulus { cell: cell.into(), output: "Y".into(), related: "A".into(), side: Default::default(), positive: false }
    }

    #[test]
    fn worst_kept_leaves_out_the_named_arcs() {
        let arcs = vec![
            Worst { name: "c/A".into(), on_grid: 0.4, on_grid_at: "a-on".into(), off_grid: 0.7, off_grid_at: "a-off".into() },
            Worst { name: "c/A/default".into(), on_grid: 4.6, on_grid_at: "d-on".into(), off_grid: 20.9, off_grid_at: "d-off".into() },
            Worst { name: "c/B".into(), on_grid: 0.5, on_grid_at: "b-on".into(), off_grid: 0.2, off_grid_at: "b-off".into() },
        ];
        let kept = worst_kept(&arcs, &["c/A/default".to_string()]);
        assert_eq!((kept.on_grid, kept.on_grid_at.as_str(), kept.off_grid, kept.off_grid_at.as_str()), (0.5, "b-on", 0.7, "a-off"));
        assert_eq!(kept.name, "2 of 3 arcs");
        assert_eq!(worst_kept(&arcs, &[]).on_grid, 4.6);
    }

    #[test]
    fn arc_worst_follows_the_arc_list() {
        let arcs = written_arcs(&[stimulus("c1"), stimulus("c2")]);
        let on = vec![scored(1, 0, 0.8), scored(0, 2, 0.3)];
        let off = vec![scored(1, 1, 1.2)];
        let worst = arc_worst(&arcs, &on, &off);
        assert_eq!(worst[0].name, "c1/A");
        assert_eq!((worst[0].on_grid, worst[0].off_grid), (0.3, 0.0));
        assert_eq!((worst[1].on_grid, worst[1].off_grid), (0.8, 1.2));
        assert_eq!(worst[1].worst_at(), "1/1/1.2");
        assert_eq!(worst[0].worst_at(), "0/2/0.3");

        // A tie keeps the position on the grid
        let tie = Worst { name: "tie".into(), on_grid: 0.5, on_grid_at: "on".into(), off_grid: 0.5, off_grid_at: "off".into() };
        assert_eq!(tie.worst_at(), "on");
    }

    /// xnor2_1 A with B low and with B high on one 2 by 2 grid; the first rises from 0.10 to
    /// 0.30 ns over the slews in every kind, the second stays at 0.20 ns.
    fn crossing_model() -> (crate::model::Model, Vec<Entry>) {
        use crate::deck::{Point, StepRule};
        use crate::table::Grid;
        let side = |high: bool| Stimulus { cell: "x".into(), output: "Y".into(), related: "A".into(), side: [("B".to_string(), high)].into(), positive: !high };
        let grid = Grid { slews: vec![0.1, 0.3], loads: vec![0.01, 0.02] };
        let grids = vec![grid.clone(), grid];
        let model = crate::model::Model {
            run: "score-test".into(),
            digest: "none".into(),
            process: "tt".into(),
            snapshots: vec!["tt".into()],
            step: StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 },
            stimuli: vec![side(false), side(true)],
            rows: crate::model::rows_of(&grids),
            grids,
            training: vec![Point { process: "tt".into(), vdd: 1.2, temp: 25.0 }],
            reference: 0,
            interior: Vec::new(),
            families: Vec::new(),
            cell_families: Vec::new(),
        };
        let same = |v: f64| Entry { cell_rise: v, cell_fall: v, rise_transition: v, fall_transition: v };
        // Rows in slew-major order: stimulus 0 at (0.1, 0.01), (0.1, 0.02), (0.3, 0.01), (0.3, 0.02), then stimulus 1
        let entries = [0.10, 0.10, 0.30, 0.30, 0.20, 0.20, 0.20, 0.20].map(same).to_vec();
        (model, entries)
    }

    #[test]
    fn the_default_arc_is_scored_at_cell_centres_on_its_written_bend_points() {
        // At the centre (0.2 ns, 0.015 pF) both states read 0.20 ns, and so does the direct largest.
        // The plain default table would read (0.20 + 0.30) / 2 = 0.25 there, 0.05 / (5% of 0.20) = 5 bounds
        // off; with its bend point at 0.2 ns it reads 0.20.
        let (model, entries) = crossing_model();
        let arcs = written_arcs(&model.stimuli);
        assert_eq!(arcs.len(), 3);
        let same = |v: f64| Entry { cell_rise: v, cell_fall: v, rise_transition: v, fall_transition: v };
        let centres: Vec<Centres> = model.stimuli.iter().zip(&model.grids).map(|(s, g)| crate::model::centre_requests(s, g).into_iter().map(|r| (r, same(0.20))).collect()).collect();
        let simulated: BTreeSet<usize> = (0..8).collect();
        let (_, off) = score(&model, &arcs, &entries, &simulated, &entries, &centres).unwrap();
        let default: Vec<&Scored> = off.iter().filter(|s| s.arc == 2).collect();
        assert_eq!(default.len(), 4);
        assert!(default.iter().all(|s| s.error < 1e-9), "{default:?}");

        // A rebuild with a value that is no number scores NaN on the plain grid instead of failing
        let mut broken = entries.clone();
        broken[5].cell_fall = f64::NAN;
        let (_, off) = score(&model, &arcs, &broken, &simulated, &entries, &centres).unwrap();
        assert!(off.iter().any(|s| s.arc == 2 && s.kind == 1 && s.error.is_nan()));
        assert!(off.iter().filter(|s| s.arc == 2 && s.kind == 0).all(|s| (s.error - 5.0).abs() < 1e-9));
    }
}
