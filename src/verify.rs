// Unseen-point errors, histograms and subsample baselines

use crate::deck::{Stimulus, number};
use crate::pod;
use crate::table::{Entry, KINDS, error_in_bounds};
use anyhow::{Context, Result, bail, ensure};
use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;

/// Upper edges of the histogram bins, in units of the bound. The last bin is open above.
pub const EDGES: [f64; 9] = [0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 2.0, 5.0, 10.0];

/// Count of errors in each bin, the first bin closed at zero and every bin closed at its upper edge.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Histogram {
    pub counts: Vec<usize>,
    pub not_a_number: usize,
}

impl Default for Histogram {
    fn default() -> Histogram {
        Histogram { counts: vec![0; EDGES.len() + 1], not_a_number: 0 }
    }
}

impl Histogram {
    pub fn of(errors: impl IntoIterator<Item = f64>) -> Result<Histogram> {
        let mut histogram = Histogram::default();
        for error in errors {
            histogram.add(error)?;
        }
        Ok(histogram)
    }

    /// Counts one error. A NaN is counted apart, and a negative error is refused.
    pub fn add(&mut self, error: f64) -> Result<()> {
        if error.is_nan() {
            self.not_a_number += 1;
            return Ok(());
        }
        ensure!(error >= 0.0, "error {error} is negative, so it is no share of the bound");
        let bin = EDGES.iter().position(|edge| error <= *edge).unwrap_or(EDGES.len());
        self.counts[bin] += 1;
        Ok(())
    }

    pub fn merge(&mut self, other: &Histogram) -> Result<()> {
        ensure!(other.counts.len() == self.counts.len(), "histograms with {} and {} bins", self.counts.len(), other.counts.len());
        for (count, more) in self.counts.iter_mut().zip(&other.counts) {
            *count += more;
        }
        self.not_a_number += other.not_a_number;
        Ok(())
    }

    pub fn total(&self) -> usize {
        self.counts.iter().sum::<usize>() + self.not_a_number
    }

    /// Errors past the bound, NaN included.
    pub fn past_bound(&self) -> usize {
        let first_past = EDGES.iter().position(|edge| *edge == 1.0).expect("1.0 is a bin edge") + 1;
        self.counts[first_past..].iter().sum::<usize>() + self.not_a_number
    }

    pub fn labels() -> Vec<String> {
        let mut labels = Vec::new();
        let mut low = 0.0;
        for edge in EDGES {
            labels.push(format!("{}-{}", number(low), number(edge)));
            low = edge;
        }
        labels.push(format!(">{}", number(low)));
        labels.push("NaN".to_string());
        labels
    }

    pub fn cells(&self) -> Vec<String> {
        self.counts.iter().chain(std::iter::once(&self.not_a_number)).map(|c| c.to_string()).collect()
    }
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

/// One arc as the Liberty writer puts it out: a stimulus of its own, or the default over several.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct WrittenArc {
    pub cell: String,
    pub pin: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub members: Vec<usize>,
}

impl WrittenArc {
    /// Name of the arc in pending keys: CELL/PIN for a pin's only arc, else CELL/PIN/WHEN or CELL/PIN/default.
    pub fn key(&self) -> String {
        match (&self.when, self.members.len()) {
            (Some(when), _) => format!("{}/{}/{when}", self.cell, self.pin),
            (None, 1) => format!("{}/{}", self.cell, self.pin),
            (None, _) => format!("{}/{}/default", self.cell, self.pin),
        }
    }
}

/// Liberty `when` string of a side state.
pub fn when_of(stimulus: &Stimulus) -> String {
    stimulus.side.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

/// SDF condition of a side state, written as the kit writes it (A1 == 1'b1 && A2 == 1'b0).
pub fn sdf_cond_of(stimulus: &Stimulus) -> String {
    stimulus.side.iter().map(|(pin, high)| format!("{pin} == 1'b{}", *high as u8)).collect::<Vec<_>>().join(" && ")
}

/// Arcs of a stimulus list: arc i is stimulus i, and the defaults of pins with several states follow.
pub fn written_arcs(stimuli: &[Stimulus]) -> Vec<WrittenArc> {
    let members = |s: &Stimulus| -> Vec<usize> { (0..stimuli.len()).filter(|t| stimuli[*t].cell == s.cell && stimuli[*t].related == s.related).collect() };
    let mut arcs: Vec<WrittenArc> = stimuli
        .iter()
        .enumerate()
        .map(|(i, s)| {
            let shared = members(s).len() > 1;
            WrittenArc { cell: s.cell.clone(), pin: s.related.clone(), when: shared.then(|| when_of(s)), sdf_cond: shared.then(|| sdf_cond_of(s)), members: vec![i] }
        })
        .collect();
    for (i, s) in stimuli.iter().enumerate() {
        let group = members(s);
        if group.len() > 1 && group[0] == i {
            arcs.push(WrittenArc { cell: s.cell.clone(), pin: s.related.clone(), when: None, sdf_cond: None, members: group });
        }
    }
    arcs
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
        let (on_grid, on_grid_at) = crate::stages::worst_of(&items.iter().map(|w| (w.on_grid, w.on_grid_at.clone())).collect::<Vec<_>>());
        let (off_grid, off_grid_at) = crate::stages::worst_of(&items.iter().map(|w| (w.off_grid, w.off_grid_at.clone())).collect::<Vec<_>>());
        Worst { name, on_grid, on_grid_at, off_grid, off_grid_at }
    }

    pub fn worst(&self) -> f64 {
        crate::stages::greatest([self.on_grid, self.off_grid])
    }

    pub fn worst_at(&self) -> &str {
        if self.off_grid.is_nan() || self.off_grid > self.on_grid { &self.off_grid_at } else { &self.on_grid_at }
    }
}

/// Largest error with its position. Ties keep the first, and a NaN wins.
pub fn worst_scored<'a>(scores: impl IntoIterator<Item = &'a Scored>) -> (f64, String) {
    crate::stages::worst_of(&scores.into_iter().map(|s| (s.error, s.at.clone())).collect::<Vec<_>>())
}

/// Worst of every arc, in the order of the arc list.
pub fn arc_worst(arcs: &[WrittenArc], on: &[Scored], off: &[Scored]) -> Vec<Worst> {
    (0..arcs.len()).map(|a| Worst::of(arcs[a].key(), on.iter().filter(|s| s.arc == a), off.iter().filter(|s| s.arc == a))).collect()
}

/// Worst of every cell over its arcs, in the order of the cell list.
pub fn cell_worst(cells: &[String], arcs: &[WrittenArc], on: &[Scored], off: &[Scored]) -> Vec<Worst> {
    cells.iter().map(|c| Worst::of(c.clone(), on.iter().filter(|s| &arcs[s.arc].cell == c), off.iter().filter(|s| &arcs[s.arc].cell == c))).collect()
}

/// One histogram group with its DEIM and uniform counts.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct HistogramPair {
    pub group: String,
    pub deim: Histogram,
    pub uniform: Histogram,
}

/// Histograms for each family and each cell, DEIM beside uniform.
pub fn histogram_pairs(cells: &[String], arcs: &[WrittenArc], deim: &[Scored], uniform: &[Scored]) -> Result<Vec<HistogramPair>> {
    let mut pairs = Vec::new();
    let of = |scores: &[Scored], keep: &dyn Fn(&Scored) -> bool| Histogram::of(scores.iter().filter(|s| keep(s)).map(|s| s.error));
    for (kind, name) in KINDS.iter().enumerate() {
        let keep = |s: &Scored| s.kind == kind;
        pairs.push(HistogramPair { group: format!("family {name}"), deim: of(deim, &keep)?, uniform: of(uniform, &keep)? });
    }
    for cell in cells {
        let keep = |s: &Scored| &arcs[s.arc].cell == cell;
        pairs.push(HistogramPair { group: format!("cell {cell}"), deim: of(deim, &keep)?, uniform: of(uniform, &keep)? });
    }
    Ok(pairs)
}

/// Adds the counts of one point's histograms to a running sum over points.
pub fn add_pairs(sum: &mut Vec<HistogramPair>, pairs: &[HistogramPair]) -> Result<()> {
    if sum.is_empty() {
        sum.extend(pairs.iter().cloned());
        return Ok(());
    }
    ensure!(sum.len() == pairs.len(), "histogram groups differ between points");
    for (total, pair) in sum.iter_mut().zip(pairs) {
        ensure!(total.group == pair.group, "histogram group {} meets {}", total.group, pair.group);
        total.deim.merge(&pair.deim)?;
        total.uniform.merge(&pair.uniform)?;
    }
    Ok(())
}

/// Markdown table of histogram pairs, one row for DEIM and one for uniform in each group.
pub fn histogram_table(pairs: &[HistogramPair]) -> String {
    let labels = Histogram::labels();
    let mut text = format!("| group | selection | {} | total |\n", labels.join(" | "));
    text += &format!("|---|---|{}---|\n", "---|".repeat(labels.len()));
    for pair in pairs {
        for (name, histogram) in [("DEIM", &pair.deim), ("uniform", &pair.uniform)] {
            text += &format!("| {} | {name} | {} | {} |\n", pair.group, histogram.cells().join(" | "), histogram.total());
        }
    }
    text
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn histogram_of_hand_counted_errors() {
        // 0.1 stays in the first bin, 0.1000001 is just past its edge, 1.0 meets the bound
        let errors = [0.0, 0.05, 0.1, 0.1000001, 0.39, 0.4, 0.41, 1.0, 1.0000001, 3.0, 12.0, f64::NAN];
        let h = Histogram::of(errors).unwrap();
        assert_eq!(h.counts, vec![3, 1, 2, 1, 0, 1, 1, 1, 0, 1]);
        assert_eq!(h.not_a_number, 1);
        assert_eq!(h.total(), 12);
        assert_eq!(h.past_bound(), 4);
    }

    #[test]
    fn histogram_refuses_a_negative_error() {
        assert!(Histogram::of([0.2, -0.01]).is_err());
    }

    #[test]
    fn histogram_labels_match_the_bins() {
        let labels = Histogram::labels();
        assert_eq!(labels.len(), EDGES.len() + 2);
        assert_eq!(labels[0], "0-0.1");
        assert_eq!(labels[5], "0.8-1");
        assert_eq!(labels[9], ">10");
        assert_eq!(Histogram::default().cells().len(), labels.len());
    }

    #[test]
    fn merged_histograms_add_and_refuse_other_bins() {
        let mut a = Histogram::of([0.05, 2.5]).unwrap();
        a.merge(&Histogram::of([0.05, f64::NAN]).unwrap()).unwrap();
        assert_eq!(a.counts[0], 2);
        assert_eq!(a.counts[7], 1);
        assert_eq!(a.not_a_number, 1);
        let other = Histogram { counts: vec![0; 3], not_a_number: 0 };
        assert!(a.merge(&other).is_err());
    }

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
    fn cell_worst_and_histograms_group_by_cell_and_kind() {
        let arcs = written_arcs(&[stimulus("c1"), stimulus("c2")]);
        let cells = vec!["c1".to_string(), "c2".to_string()];
        let on = vec![scored(0, 0, 0.5), scored(1, 0, 0.2), scored(1, 3, 1.5)];
        let off = vec![scored(0, 1, 0.9), scored(1, 2, 0.1)];
        let worst = cell_worst(&cells, &arcs, &on, &off);
        assert_eq!((worst[0].on_grid, worst[0].off_grid), (0.5, 0.9));
        assert_eq!((worst[1].on_grid, worst[1].off_grid), (1.5, 0.1));
        assert_eq!(worst[1].worst(), 1.5);

        let uniform = vec![scored(0, 0, 7.0)];
        let pairs = histogram_pairs(&cells, &arcs, &on, &uniform).unwrap();
        assert_eq!(pairs.len(), 6);
        assert_eq!(pairs[0].group, "family cell_rise");
        assert_eq!(pairs[0].deim.total(), 2);
        assert_eq!(pairs[0].uniform.counts[8], 1);
        assert_eq!(pairs[3].deim.counts[6], 1);
        assert_eq!(pairs[5].group, "cell c2");
        assert_eq!(pairs[5].deim.total(), 2);
        assert_eq!(pairs[5].uniform.total(), 0);

        let mut sum = Vec::new();
        add_pairs(&mut sum, &pairs).unwrap();
        add_pairs(&mut sum, &pairs).unwrap();
        assert_eq!(sum[0].deim.total(), 4);
        assert!(add_pairs(&mut sum, &pairs[..2]).is_err());
    }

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

    #[test]
    fn histogram_table_gives_deim_and_uniform_rows() {
        let pair = HistogramPair { group: "family cell_rise".into(), deim: Histogram::of([0.05, 0.3]).unwrap(), uniform: Histogram::of([1.5]).unwrap() };
        let text = histogram_table(&[pair]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 4);
        assert!(lines[0].starts_with("| group | selection | 0-0.1 | 0.1-0.2 |") && lines[0].ends_with("| NaN | total |"), "{}", lines[0]);
        assert_eq!(lines[2], "| family cell_rise | DEIM | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 |");
        assert_eq!(lines[3], "| family cell_rise | uniform | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 1 |");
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
}
