// Linear scaling baseline and worst-corner counts

use crate::crossing::{Check, Worst, larger_corner, worst_corner};
use crate::deck::Stimulus;
use crate::table::{Entry, Grid, KINDS, error_in_bounds};
use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

/// Base point of the scaling: the kit's typical corner.
pub const BASE_VDD: f64 = 1.2;
pub const BASE_TEMP: f64 = 25.0;

/// Supplies and temperatures beside the base at which the factors are fitted.
pub const VOLT_POINTS: [f64; 1] = [1.5];
pub const TEMP_POINTS: [f64; 2] = [-40.0, 125.0];

/// Reference entries of the flow file: these kit-grid indices of every stimulus.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct References {
    pub slews: Vec<usize>,
    pub loads: Vec<usize>,
}

/// One reference entry: a stimulus at a point of its cell's kit grid.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ReferenceEntry {
    pub stimulus: Stimulus,
    pub slew: f64,
    pub load: f64,
}

impl ReferenceEntry {
    pub fn label(&self) -> String {
        format!("{} slew {} load {}", self.stimulus.label(), crate::deck::number(self.slew), crate::deck::number(self.load))
    }
}

fn check_indices(name: &str, indices: &[usize]) -> Result<()> {
    ensure!(!indices.is_empty(), "the linear-scaling baseline names no reference {name}");
    for (k, index) in indices.iter().enumerate() {
        ensure!(!indices[..k].contains(index), "reference {name} index {index} is named twice");
    }
    Ok(())
}

/// Reference entries of every stimulus, at the named indices of its cell's kit grid, which every refined grid keeps.
pub fn resolve(references: &References, stimuli: &[Stimulus], kit_grid: impl Fn(&str) -> Option<Grid>) -> Result<Vec<ReferenceEntry>> {
    check_indices("slew", &references.slews)?;
    check_indices("load", &references.loads)?;
    ensure!(!stimuli.is_empty(), "there are no stimuli to take reference entries from");
    let mut out = Vec::new();
    for stimulus in stimuli {
        let grid = kit_grid(&stimulus.cell).with_context(|| format!("{} has no kit grid for its reference entries", stimulus.cell))?;
        for slew in &references.slews {
            let value = grid.slews.get(*slew).with_context(|| format!("reference slew index {slew} is past the kit grid of {} ({} slews)", stimulus.cell, grid.slews.len()))?;
            for load in &references.loads {
                let at = grid.loads.get(*load).with_context(|| format!("reference load index {load} is past the kit grid of {} ({} loads)", stimulus.cell, grid.loads.len()))?;
                out.push(ReferenceEntry { stimulus: stimulus.clone(), slew: *value, load: *at });
            }
        }
    }
    Ok(out)
}

/// Liberty's k_volt (per V) and k_temp (per C) for each table kind.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct KFactors {
    pub volt: [f64; 4],
    pub temp: [f64; 4],
}

/// Values of the reference entries at the base and at each fitting point.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ReferenceRuns {
    pub base: Vec<Entry>,
    pub volt: Vec<(f64, Vec<Entry>)>,
    pub temp: Vec<(f64, Vec<Entry>)>,
}

/// Least-squares slope through the origin of (value / base - 1) against the offset.
fn slope(base: &[Entry], runs: &[(f64, Vec<Entry>)], origin: f64, kind: usize) -> Result<f64> {
    let (mut numerator, mut denominator) = (0.0, 0.0);
    for (at, values) in runs {
        ensure!(values.len() == base.len(), "{} reference values at {at}, where the base has {}", values.len(), base.len());
        let offset = at - origin;
        for (value, reference) in values.iter().zip(base) {
            numerator += (value.get(kind) / reference.get(kind) - 1.0) * offset;
            denominator += offset * offset;
        }
    }
    ensure!(denominator > 0.0, "no fitting point lies away from the base, so the factor is undetermined");
    Ok(numerator / denominator)
}

/// Fits k_volt at the base temperature and k_temp at the base supply for every table kind.
pub fn fit(runs: &ReferenceRuns, labels: &[String]) -> Result<KFactors> {
    ensure!(!runs.base.is_empty(), "no reference entry was run at the base point");
    ensure!(labels.len() == runs.base.len(), "{} labels for {} reference entries", labels.len(), runs.base.len());
    for (entry, label) in runs.base.iter().zip(labels) {
        for (kind, name) in KINDS.iter().enumerate() {
            let value = entry.get(kind);
            if !(value > 0.0) {
                bail!("reference entry {label} has {name} {value} ns at the base point, so no ratio can be fitted");
            }
        }
    }
    let mut factors = KFactors { volt: [0.0; 4], temp: [0.0; 4] };
    for kind in 0..4 {
        factors.volt[kind] = slope(&runs.base, &runs.volt, BASE_VDD, kind)?;
        factors.temp[kind] = slope(&runs.base, &runs.temp, BASE_TEMP, kind)?;
        ensure!(factors.volt[kind].is_finite() && factors.temp[kind].is_finite(), "the {} factors are not numbers", KINDS[kind]);
    }
    Ok(factors)
}

/// A base value scaled to a supply and temperature, as Liberty's k-factors scale it.
pub fn scale(base: f64, factors: &KFactors, kind: usize, vdd: f64, temp: f64) -> f64 {
    scale_from(base, factors, kind, (BASE_VDD, BASE_TEMP), vdd, temp)
}

/// A value of a base point (supply, temperature) scaled to another supply and temperature.
pub fn scale_from(base: f64, factors: &KFactors, kind: usize, from: (f64, f64), vdd: f64, temp: f64) -> f64 {
    base * (1.0 + factors.volt[kind] * (vdd - from.0)) * (1.0 + factors.temp[kind] * (temp - from.1))
}

/// Every kind of a base entry scaled to a supply and temperature.
pub fn scale_entry(base: &Entry, factors: &KFactors, vdd: f64, temp: f64) -> Entry {
    scale_entry_from(base, factors, (BASE_VDD, BASE_TEMP), vdd, temp)
}

/// Every kind of an entry of a base point (supply, temperature) scaled to another supply and temperature.
pub fn scale_entry_from(base: &Entry, factors: &KFactors, from: (f64, f64), vdd: f64, temp: f64) -> Entry {
    let at = |kind: usize| scale_from(base.get(kind), factors, kind, from, vdd, temp);
    Entry { cell_rise: at(0), cell_fall: at(1), rise_transition: at(2), fall_transition: at(3) }
}

/// Worst-corner counts of one cell and table kind at one flight supply.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CornerCount {
    pub process: String,
    pub vdd: f64,
    pub check: Check,
    pub cell: String,
    pub kind: String,
    pub entries: usize,
    pub cold: usize,
    pub hot: usize,
    pub both: usize,
    pub linear_hot: usize,
    pub linear_cold: usize,
    pub linear_wrong: usize,
    pub ebcor_hot: usize,
    pub ebcor_cold: usize,
    pub ebcor_wrong: usize,
}

/// Per-entry factor of one kind at its smallest and largest, with where each occurs.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Spread {
    pub kind: String,
    pub least: f64,
    pub least_at: String,
    pub most: f64,
    pub most_at: String,
}

/// Median of a list, NaN for an empty one or one that holds a NaN.
pub fn median(values: &[f64]) -> f64 {
    if values.is_empty() || values.iter().any(|v| v.is_nan()) {
        return f64::NAN;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let n = sorted.len();
    if n % 2 == 1 { sorted[n / 2] } else { (sorted[n / 2 - 1] + sorted[n / 2]) / 2.0 }
}

/// Worst-corner counts for every cell and kind at one process and supply, from direct, linear and DEIM pairs.
///
/// A hold check takes the smaller value as worst, so every value is negated before the larger one is picked.
pub fn corner_counts(process: &str, vdd: f64, check: Check, cells: &[String], row_cells: &[String], direct: (&[Entry], &[Entry]), linear: (&[Entry], &[Entry]), ebcor: (&[Entry], &[Entry])) -> Result<Vec<CornerCount>> {
    let rows = row_cells.len();
    for (name, (cold, hot)) in [("direct", direct), ("linear", linear), ("DEIM", ebcor)] {
        ensure!(cold.len() == rows && hot.len() == rows, "{name} tables at {vdd} V hold {} and {} entries for {rows} rows", cold.len(), hot.len());
    }
    let mut out = Vec::new();
    for cell in cells {
        for (kind, name) in KINDS.iter().enumerate() {
            let sign = check.sign();
            let mut count = CornerCount { process: process.to_string(), vdd, check, cell: cell.clone(), kind: name.to_string(), entries: 0, cold: 0, hot: 0, both: 0, linear_hot: 0, linear_cold: 0, linear_wrong: 0, ebcor_hot: 0, ebcor_cold: 0, ebcor_wrong: 0 };
            for row in (0..rows).filter(|r| row_cells[*r] == *cell) {
                let truth = worst_corner(sign * direct.1[row].get(kind), sign * direct.0[row].get(kind))?;
                let linear_pick = larger_corner(sign * linear.1[row].get(kind), sign * linear.0[row].get(kind))?;
                let ebcor_pick = larger_corner(sign * ebcor.1[row].get(kind), sign * ebcor.0[row].get(kind))?;
                count.entries += 1;
                match truth {
                    Worst::Cold => count.cold += 1,
                    Worst::Hot => count.hot += 1,
                    Worst::Both => count.both += 1,
                }
                match linear_pick {
                    Worst::Hot => count.linear_hot += 1,
                    Worst::Cold => count.linear_cold += 1,
                    Worst::Both => {}
                }
                match ebcor_pick {
                    Worst::Hot => count.ebcor_hot += 1,
                    Worst::Cold => count.ebcor_cold += 1,
                    Worst::Both => {}
                }
                count.linear_wrong += truth.disjoint(linear_pick) as usize;
                count.ebcor_wrong += truth.disjoint(ebcor_pick) as usize;
            }
            out.push(count);
        }
    }
    Ok(out)
}

/// Worst and median error of each kind against direct values, in units of the bound.
pub fn kind_errors(values: &[Entry], direct: &[Entry]) -> Result<Vec<(f64, f64)>> {
    ensure!(values.len() == direct.len(), "{} values against {} direct entries", values.len(), direct.len());
    Ok((0..4)
        .map(|kind| {
            let errors: Vec<f64> = values.iter().zip(direct).map(|(v, d)| error_in_bounds(v.get(kind), d.get(kind))).collect();
            (crate::score::greatest(errors.iter().copied()), median(&errors))
        })
        .collect())
}

/// Smallest and largest k_temp that one reference entry alone would give, for every kind.
pub fn temp_spread(references: &[ReferenceEntry], runs: &ReferenceRuns) -> Result<Vec<Spread>> {
    let mut out = Vec::new();
    for (kind, name) in KINDS.iter().enumerate() {
        let mut each = Vec::new();
        for (i, reference) in references.iter().enumerate() {
            let alone = ReferenceRuns { base: vec![runs.base[i]], volt: runs.volt.iter().map(|(v, e)| (*v, vec![e[i]])).collect(), temp: runs.temp.iter().map(|(t, e)| (*t, vec![e[i]])).collect() };
            each.push((fit(&alone, &[reference.label()])?.temp[kind], reference.label()));
        }
        let least = each.iter().min_by(|a, b| a.0.total_cmp(&b.0)).context("no reference entries")?;
        let most = each.iter().max_by(|a, b| a.0.total_cmp(&b.0)).context("no reference entries")?;
        out.push(Spread { kind: name.to_string(), least: least.0, least_at: least.1.clone(), most: most.0, most_at: most.1.clone() });
    }
    Ok(out)
}
