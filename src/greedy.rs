// Greedy snapshots of a joint process

use crate::model::Family;
use crate::pod;
use crate::table::{Entry, KINDS, error_in_bounds};
use anyhow::{Context, Result, bail, ensure};
use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};

/// Snapshots that one joint process may gain.
pub const MOST_SNAPSHOTS: usize = 8;

/// Candidates that always stay unchosen.
pub const LEAST_UNCHOSEN: usize = 4;

/// A snapshot must bring the others' worst check error of a family below this share of what it was.
pub const FLOOR_RATIO: f64 = 0.8;

/// A singular value below this share of the largest adds no basis vector.
const RANK_FLOOR: f64 = 1e-10;

/// Rows checked at every candidate: the four corners and the middle of every stimulus's table,
/// and every 16th row of the family order. `sizes` gives the slews and loads of each stimulus, in row order.
pub fn check_rows(sizes: &[(usize, usize)]) -> Vec<usize> {
    let mut rows = BTreeSet::new();
    let mut offset = 0;
    for &(slews, loads) in sizes {
        let at = |i: usize, j: usize| offset + i * loads + j;
        for (i, j) in [(0, 0), (0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1), ((slews - 1) / 2, (loads - 1) / 2)] {
            rows.insert(at(i, j));
        }
        offset += slews * loads;
    }
    rows.extend((0..offset).step_by(16));
    rows.into_iter().collect()
}

/// One training point of the joint process, with every value simulated there so far.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Candidate {
    pub label: String,
    pub known: BTreeMap<usize, Entry>,
    pub chosen: bool,
}

/// A basis of one kind at its largest order, with the DEIM rows of that order. The rows of a
/// smaller order k are the first k, because DEIM picks them one vector at a time.
pub struct KindBasis {
    pub u: DMatrix<f64>,
    pub singular: Vec<f64>,
    pub indices: Vec<usize>,
}

/// POD basis of one kind from snapshot columns scaled by the tolerances, up to `max_order` vectors
/// and never past the numerical rank.
pub fn kind_basis(columns: &[Vec<Entry>], kind: usize, tolerances: &[f64], max_order: usize) -> Result<KindBasis> {
    ensure!(columns.len() >= 2, "{} snapshot columns, and at least 2 are needed", columns.len());
    let rows = tolerances.len();
    ensure!(columns.iter().all(|c| c.len() == rows), "a snapshot column does not have the {rows} rows of the tolerances");
    let x = DMatrix::from_fn(rows, columns.len(), |r, c| columns[c][r].get(kind));
    let svd = pod::svd(&pod::scale_rows(&x, tolerances))?;
    let rank = svd.singular.iter().filter(|s| **s > RANK_FLOOR * svd.singular[0]).count();
    let order = max_order.min(rank).min(rows);
    ensure!(order >= 1, "the snapshots of {} have no basis vector", KINDS[kind]);
    let u = svd.u.columns(0, order).into_owned();
    let indices = pod::deim(&u)?;
    Ok(KindBasis { u, singular: svd.singular, indices })
}

/// Order and check errors of one kind in one round.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KindScore {
    pub k: usize,
    pub met: bool,
    /// Worst error over every candidate at each order, in units of the bound
    pub worst_by_k: Vec<f64>,
    /// Check error of each unchosen candidate at order k, none for a snapshot
    pub checks: Vec<Option<f64>>,
    /// Row of each unchosen candidate's check error
    pub worst_rows: Vec<Option<usize>>,
}

/// Largest of the values, with NaN the largest.
fn worst_of(values: impl IntoIterator<Item = f64>) -> f64 {
    values.into_iter().fold(0.0, |a, b| if a.is_nan() || b.is_nan() { f64::NAN } else { a.max(b) })
}

/// Size of an error for comparisons, NaN above every number.
fn size(error: f64) -> f64 {
    if error.is_nan() { f64::INFINITY } else { error }
}

/// Value of one row of a candidate, or an error that names the candidate.
fn value(candidate: &Candidate, row: usize, kind: usize) -> Result<f64> {
    let entry = candidate.known.get(&row).with_context(|| format!("candidate {} has no value at row {row}", candidate.label))?;
    Ok(entry.get(kind))
}

/// Errors of one candidate rebuilt at order k from its own values at the first k DEIM rows,
/// over the given rows less those DEIM rows, with the row of the worst.
pub fn rebuild_errors(basis: &KindBasis, k: usize, tolerances: &[f64], kind: usize, candidate: &Candidate, rows: &[usize]) -> Result<(f64, Option<usize>)> {
    let u = basis.u.columns(0, k).into_owned();
    let indices = &basis.indices[..k];
    let sampled = indices.iter().map(|r| Ok(value(candidate, *r, kind)? / tolerances[*r])).collect::<Result<Vec<f64>>>()?;
    let scaled = pod::reconstruct(&u, indices, &sampled)?;
    let mut worst = (0.0, None);
    for &row in rows.iter().filter(|r| !indices.contains(r)) {
        let error = error_in_bounds(scaled[row] * tolerances[row], value(candidate, row, kind)?);
        if worst.1.is_none() || size(error) > size(worst.0) {
            worst = (error, Some(row));
        }
    }
    Ok(worst)
}

/// Judges every order of one kind at every candidate: a snapshot over all its rows, any other
/// candidate over its check rows. The order is the smallest that meets the share everywhere or,
/// where none does, the one with the least worst error.
pub fn score_kind(basis: &KindBasis, tolerances: &[f64], kind: usize, candidates: &[Candidate], check: &[usize], share: f64) -> Result<KindScore> {
    let all: Vec<usize> = (0..tolerances.len()).collect();
    let orders = basis.indices.len();
    let mut by_k = Vec::new();
    for k in 1..=orders {
        let mut errors = Vec::new();
        for candidate in candidates {
            let rows = if candidate.chosen { &all } else { &check.to_vec() };
            errors.push(rebuild_errors(basis, k, tolerances, kind, candidate, rows).with_context(|| format!("{} at order {k}", KINDS[kind]))?);
        }
        by_k.push(errors);
    }
    let worst_by_k: Vec<f64> = by_k.iter().map(|errors| worst_of(errors.iter().map(|e| e.0))).collect();
    let k = match worst_by_k.iter().position(|w| *w <= share) {
        Some(position) => position + 1,
        None => {
            let least = worst_by_k.iter().enumerate().fold(0, |best, (n, w)| if size(*w) < size(worst_by_k[best]) { n } else { best });
            least + 1
        }
    };
    let at_k = &by_k[k - 1];
    Ok(KindScore {
        k,
        met: worst_by_k[k - 1] <= share,
        worst_by_k: worst_by_k.clone(),
        checks: candidates.iter().zip(at_k).map(|(c, e)| (!c.chosen).then_some(e.0)).collect(),
        worst_rows: candidates.iter().zip(at_k).map(|(c, e)| if c.chosen { None } else { e.1 }).collect(),
    })
}

/// Decks that one round ran.
#[derive(Clone, Copy, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct RoundDecks {
    pub checks: usize,
    pub deim: usize,
    pub snapshot: usize,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Round {
    pub round: usize,
    pub scores: Vec<KindScore>,
    /// Kinds that stopped in this round because the last snapshot lowered the others' worst check error by less than a fifth
    pub floored: Vec<String>,
    /// Candidate whose full tables were taken at the end of the round
    pub taken: Option<usize>,
    pub decks: RoundDecks,
}

/// Why the loop stopped.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Stop {
    /// Every kind meets the share at every unchosen candidate
    Met,
    /// Every kind that misses the share has reached its floor
    Floor,
    /// The process has its most snapshots
    Snapshots,
    /// Taking another would leave fewer unchosen candidates than the least
    Candidates,
}

/// The greedy training of one joint process.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Greedy {
    pub process: String,
    pub rows: usize,
    pub check_rows: Vec<usize>,
    pub candidates: Vec<Candidate>,
    pub rounds: Vec<Round>,
    /// Candidates taken, in the order taken
    pub chosen: Vec<usize>,
    pub stop: Stop,
    /// Leave-one-out error of each kind of the own basis at its order, the floor that truncation sets
    pub floors: Vec<f64>,
    pub families: Vec<Family>,
}

impl Greedy {
    /// Decks run at the candidates, and the decks of full tables at every candidate.
    pub fn decks(&self) -> (usize, usize) {
        (self.candidates.iter().map(|c| c.known.len()).sum(), self.candidates.len() * self.rows)
    }

    /// Worst check error of a kind in the last round, with the candidate, over the unchosen candidates.
    pub fn last_worst(&self, kind: usize) -> Option<(f64, usize)> {
        let score = &self.rounds.last()?.scores[kind];
        worst_candidate(&score.checks)
    }
}

/// Unchosen candidate with the largest check error, the first of equals, a NaN the largest.
pub fn worst_candidate(checks: &[Option<f64>]) -> Option<(f64, usize)> {
    let mut worst: Option<(f64, usize)> = None;
    for (n, error) in checks.iter().enumerate() {
        if let Some(error) = error
            && worst.is_none_or(|(w, _)| size(*error) > size(w))
        {
            worst = Some((*error, n));
        }
    }
    worst
}

/// What the training of one joint process starts from.
pub struct Start<'a> {
    pub process: &'a str,
    /// Full tables of the own process, one column for each training point
    pub base: &'a [Vec<Entry>],
    /// Tolerances of every row for each kind, those of the own basis
    pub tolerances: &'a [Vec<f64>],
    pub labels: Vec<String>,
    pub check_rows: Vec<usize>,
    pub max_order: usize,
    pub share: f64,
    pub floors: Vec<f64>,
}

/// Runs (candidate, rows) requests and returns the values of each in the same order.
type Simulate<'a> = dyn FnMut(&[(usize, Vec<usize>)]) -> Result<Vec<Vec<Entry>>> + 'a;

/// Takes in simulated values of a candidate, which must be finite and one for each row asked.
fn take_values(candidate: &mut Candidate, rows: &[usize], values: Vec<Entry>) -> Result<()> {
    if values.len() != rows.len() {
        bail!("candidate {} returned {} values for {} rows", candidate.label, values.len(), rows.len());
    }
    for (row, entry) in rows.iter().zip(values) {
        if let Some(kind) = (0..KINDS.len()).find(|k| !entry.get(*k).is_finite()) {
            bail!("candidate {} has {} = {} at row {row}, which is no number", candidate.label, KINDS[kind], entry.get(kind));
        }
        candidate.known.insert(*row, entry);
    }
    Ok(())
}

/// Rows of a candidate still to be simulated.
fn missing(candidate: &Candidate, rows: impl IntoIterator<Item = usize>) -> Vec<usize> {
    rows.into_iter().filter(|r| !candidate.known.contains_key(r)).collect()
}

/// Greedy snapshots of one joint process. `simulate` runs a list of (candidate, rows) requests
/// and returns the values of each in the same order.
pub fn greedy(start: &Start, mut simulate: impl FnMut(&[(usize, Vec<usize>)]) -> Result<Vec<Vec<Entry>>>) -> Result<Greedy> {
    let rows = start.tolerances.first().context("no tolerances were given")?.len();
    ensure!(start.tolerances.len() == KINDS.len(), "{} tolerance lists for {} kinds", start.tolerances.len(), KINDS.len());
    ensure!(!start.labels.is_empty(), "process {} has no candidates", start.process);
    ensure!(start.check_rows.iter().all(|r| *r < rows), "a check row lies past the {rows} rows");
    let mut candidates: Vec<Candidate> = start.labels.iter().map(|label| Candidate { label: label.clone(), known: BTreeMap::new(), chosen: false }).collect();
    let mut chosen: Vec<usize> = Vec::new();
    let mut rounds: Vec<Round> = Vec::new();
    let mut floored = vec![false; KINDS.len()];
    let run = |requests: Vec<(usize, Vec<usize>)>, candidates: &mut Vec<Candidate>, simulate: &mut Simulate| -> Result<()> {
        let requests: Vec<(usize, Vec<usize>)> = requests.into_iter().filter(|(_, r)| !r.is_empty()).collect();
        if requests.is_empty() {
            return Ok(());
        }
        let values = simulate(&requests)?;
        ensure!(values.len() == requests.len(), "{} value lists for {} candidates", values.len(), requests.len());
        for ((c, rows), values) in requests.iter().zip(values) {
            take_values(&mut candidates[*c], rows, values)?;
        }
        Ok(())
    };

    loop {
        let number = rounds.len();

        // Basis of the own snapshots and those taken
        let mut columns: Vec<Vec<Entry>> = start.base.to_vec();
        for c in &chosen {
            columns.push((0..rows).map(|r| candidates[*c].known[&r]).collect());
        }
        let bases = (0..KINDS.len()).map(|kind| kind_basis(&columns, kind, &start.tolerances[kind], start.max_order).with_context(|| format!("{} basis of {} in round {number}", KINDS[kind], start.process))).collect::<Result<Vec<_>>>()?;

        // Check and DEIM rows at every unchosen candidate
        let deim: BTreeSet<usize> = bases.iter().flat_map(|b| b.indices.iter().copied()).collect();
        let mut decks = RoundDecks::default();
        let mut requests = Vec::new();
        for (n, candidate) in candidates.iter().enumerate().filter(|(_, c)| !c.chosen) {
            let checks = missing(candidate, start.check_rows.iter().copied());
            let others = missing(candidate, deim.iter().copied().filter(|r| !start.check_rows.contains(r)));
            decks.checks += checks.len();
            decks.deim += others.len();
            requests.push((n, checks.into_iter().chain(others).collect()));
        }
        run(requests, &mut candidates, &mut simulate)?;

        // Orders and check errors
        let scores = bases.iter().enumerate().map(|(kind, basis)| score_kind(basis, &start.tolerances[kind], kind, &candidates, &start.check_rows, start.share)).collect::<Result<Vec<_>>>()?;

        // Kinds whose last snapshot lowered the others' worst by less than a fifth
        let mut floored_now = Vec::new();
        if let Some(last) = rounds.last() {
            for kind in 0..KINDS.len() {
                let before: Vec<f64> = last.scores[kind].checks.iter().zip(&candidates).filter(|(_, c)| !c.chosen).filter_map(|(e, _)| *e).collect();
                let was = worst_of(before);
                let now = worst_of(scores[kind].checks.iter().flatten().copied());
                if !floored[kind] && size(was) > start.share && size(now) > start.share && size(now) > FLOOR_RATIO * size(was) {
                    floored[kind] = true;
                    floored_now.push(KINDS[kind].to_string());
                }
            }
        }

        // Stop, or take the worst candidate over the kinds still open
        let open: Vec<usize> = (0..KINDS.len()).filter(|k| !floored[*k] && worst_candidate(&scores[*k].checks).is_some_and(|(w, _)| size(w) > start.share)).collect();
        let unchosen = candidates.iter().filter(|c| !c.chosen).count();
        let stop = if open.is_empty() {
            Some(if (0..KINDS.len()).any(|k| worst_candidate(&scores[k].checks).is_some_and(|(w, _)| size(w) > start.share)) { Stop::Floor } else { Stop::Met })
        } else if chosen.len() >= MOST_SNAPSHOTS {
            Some(Stop::Snapshots)
        } else if unchosen <= LEAST_UNCHOSEN {
            Some(Stop::Candidates)
        } else {
            None
        };
        let mut round = Round { round: number, scores, floored: floored_now, taken: None, decks };
        match stop {
            Some(stop) => {
                for kind in &round.floored {
                    eprintln!("{} {kind}: the last snapshot lowered the others' worst check error by less than a fifth, so the family stops at its floor", start.process);
                }
                let families = (0..KINDS.len()).map(|kind| family_of(&bases[kind], &round.scores[kind], kind, &start.tolerances[kind])).collect::<Result<Vec<_>>>()?;
                rounds.push(round);
                let greedy = Greedy { process: start.process.to_string(), rows, check_rows: start.check_rows.clone(), candidates, rounds, chosen, stop, floors: start.floors.clone(), families };
                report_progress(&greedy);
                return Ok(greedy);
            }
            None => {
                let score = |n: usize| open.iter().map(|k| round.scores[*k].checks[n].map_or(f64::NEG_INFINITY, size)).fold(f64::NEG_INFINITY, f64::max);
                let worst = (0..candidates.len()).filter(|n| !candidates[*n].chosen).fold(None, |best: Option<usize>, n| if best.is_none_or(|b| score(n) > score(b)) { Some(n) } else { best }).context("no unchosen candidate is left")?;
                eprintln!("{} round {number}: worst check error {:.3} of the bound at {}, whose full tables join the snapshots", start.process, score(worst), candidates[worst].label);
                let rest = missing(&candidates[worst], 0..rows);
                round.decks.snapshot = rest.len();
                run(vec![(worst, rest)], &mut candidates, &mut simulate)?;
                candidates[worst].chosen = true;
                chosen.push(worst);
                round.taken = Some(worst);
                rounds.push(round);
            }
        }
    }
}

fn report_progress(greedy: &Greedy) {
    let (decks, full) = greedy.decks();
    eprintln!(
        "{}: {} snapshot(s) in {} round(s), stopped ({:?}), {decks} decks at the candidates against {full} for full tables",
        greedy.process,
        greedy.chosen.len(),
        greedy.rounds.len(),
        greedy.stop
    );
}

/// The family of one kind at the order of its last round.
fn family_of(basis: &KindBasis, score: &KindScore, kind: usize, tolerances: &[f64]) -> Result<Family> {
    let u = basis.u.columns(0, score.k).into_owned();
    let indices = basis.indices[..score.k].to_vec();
    Ok(Family {
        kind: KINDS[kind].to_string(),
        k: score.k,
        met: score.met,
        worst_by_k: score.worst_by_k.clone(),
        energy: pod::energy_kept(&basis.singular, score.k)?,
        amplification: pod::amplification(&u, &indices)?,
        tolerances: tolerances.to_vec(),
        basis: (0..u.nrows()).map(|r| u.row(r).iter().copied().collect()).collect(),
        indices,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn check_rows_take_corners_middles_and_every_sixteenth() {
        // A 3 by 4 table (rows 0-11) and a 5 by 5 table (rows 12-36):
        // corners 0, 3, 8, 11 and middle 1*4+1 = 5; corners 12, 16, 32, 36 and middle 12+2*5+2 = 24;
        // every 16th row 0, 16, 32
        assert_eq!(check_rows(&[(3, 4), (5, 5)]), [0, 3, 5, 8, 11, 12, 16, 24, 32, 36]);
    }

    #[test]
    fn worst_candidate_takes_the_larger_in_both_orders() {
        assert_eq!(worst_candidate(&[Some(0.5), None, Some(0.7)]), Some((0.7, 2)));
        assert_eq!(worst_candidate(&[Some(0.7), None, Some(0.5)]), Some((0.7, 0)));
        assert_eq!(worst_candidate(&[Some(0.5), Some(0.5)]), Some((0.5, 0)));
        assert!(worst_candidate(&[Some(0.9), Some(f64::NAN)]).unwrap().0.is_nan());
        assert_eq!(worst_candidate(&[None, None]), None);
    }
}
