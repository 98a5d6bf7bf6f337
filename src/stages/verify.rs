// Direct tables at the verification points and the unseen-point gate

use crate::deck::Stimulus;
use crate::histogram::{HistogramPair, histogram_pairs};
use crate::logic::written_arcs;
use crate::model::{Model, centre_requests, requests_of};
use crate::pending::{Miss, arc_prefix, family_prefix};
use crate::run::{Run, simulate};
use crate::score::{Baseline, Centres, Scored, Worst, arc_worst, baseline, cell_parts, family_parts, rebuild_parts, score, stimulus_entries, uniform_parts, unseen_by_both, worst_scored};
use crate::stages::grid::GridResult;
use crate::stages::predict::Prediction;
use crate::table::SHARE;
use anyhow::{Result, bail, ensure};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Verification {
    pub target: String,
    /// Process of the target, and the basis that predicted it
    pub process: String,
    pub basis: String,
    pub unseen: usize,
    pub worst_on_grid: f64,
    pub worst_on_grid_at: String,
    pub centres: usize,
    pub worst_off_grid: f64,
    pub worst_off_grid_at: String,
    pub full_point_runs: usize,
    #[serde(default)]
    pub prediction_runs: usize,
    #[serde(default)]
    pub arcs: Vec<Worst>,
    #[serde(default)]
    pub compared: usize,
    #[serde(default)]
    pub histograms: Vec<HistogramPair>,
    #[serde(default)]
    pub uniform: Option<Baseline>,
    #[serde(default)]
    pub per_cell: Option<Baseline>,
    /// The flow's own basis at a target of another process, rebuilt from the direct values at its own DEIM rows
    #[serde(default)]
    pub own_basis: Option<Baseline>,
}

/// Direct tables and cell centres at one target, scored against its prediction. At a target of
/// another process, `own` is the flow's own basis, which is also rebuilt there for comparison.
pub fn verify(run: &Run, model: &Model, prediction: &Prediction, own: Option<&Model>) -> Result<Verification> {
    let target = &prediction.target;
    ensure!(model.process == target.point.process, "{} is at process {}, but the basis given serves {}", target.name, target.point.process, model.process);
    let requests = requests_of(&model.rows, &model.stimuli, &model.grids);
    let direct = simulate(run, &format!("direct tables {}", target.name), &target.point, &requests, model.step)?;

    // Direct cell centres of every stimulus, in one batch
    let centre_lists: Vec<Vec<(Stimulus, f64, f64)>> = model.stimuli.iter().zip(&model.grids).map(|(s, g)| centre_requests(s, g)).collect();
    let all_centres: Vec<(Stimulus, f64, f64)> = centre_lists.iter().flatten().cloned().collect();
    let mut truth = simulate(run, &format!("direct centres {}", target.name), &target.point, &all_centres, model.step)?.into_iter();
    let centres: Vec<Centres> = centre_lists.into_iter().map(|list| list.into_iter().map(|r| (r, truth.next().unwrap())).collect()).collect();

    // DEIM, as written
    let cells: Vec<String> = model.stimuli.iter().map(|s| s.cell.clone()).fold(Vec::new(), |mut out, c| {
        if !out.contains(&c) {
            out.push(c);
        }
        out
    });
    let arcs = written_arcs(&model.stimuli);
    let simulated: BTreeSet<usize> = prediction.simulated.iter().copied().collect();
    let (on, off) = score(model, &arcs, &prediction.entries, &simulated, &direct, &centres)?;
    let (worst_on, on_at) = worst_scored(&on);
    let (worst_off, off_at) = worst_scored(&off);
    eprintln!("{}: worst unseen entry {:.3} of the bound at {}", target.name, worst_on, on_at);
    eprintln!("{}: worst cell centre {:.3} of the bound at {}", target.name, worst_off, off_at);

    // Uniform subsample on the same basis, scored with DEIM over the entries that neither simulated
    let uniform = rebuild_parts(&uniform_parts(model)?, &direct)?;
    let (uniform_summary, uniform_on) = baseline("uniform", model, &cells, &arcs, &uniform, &direct, &centres)?;
    let common = |s: &&Scored| unseen_by_both(&s.rows, &simulated, &uniform.simulated);
    let deim_common: Vec<Scored> = on.iter().filter(common).cloned().collect();
    let uniform_common: Vec<Scored> = uniform_on.iter().filter(common).cloned().collect();
    let histograms = histogram_pairs(&cells, &arcs, &deim_common, &uniform_common)?;
    eprintln!(
        "{}: uniform subsample of {} rows, worst {:.3} on the grid and {:.3} off it{}",
        target.name,
        uniform_summary.runs,
        uniform_summary.worst_on_grid,
        uniform_summary.worst_off_grid,
        if uniform_summary.singular.is_empty() { String::new() } else { format!(", singular: {}", uniform_summary.singular.join("; ")) }
    );

    // Per-cell families, rebuilt from the direct values at their own rows
    let per_cell = if model.cell_families.is_empty() {
        None
    } else {
        let rebuilt = rebuild_parts(&cell_parts(model)?, &direct)?;
        let (summary, _) = baseline("per-cell", model, &cells, &arcs, &rebuilt, &direct, &centres)?;
        eprintln!("{}: per-cell families with {} rows, worst {:.3} on the grid and {:.3} off it", target.name, summary.runs, summary.worst_on_grid, summary.worst_off_grid);
        Some(summary)
    };

    // The own basis alone, at a target of another process
    let own_basis = match own.filter(|o| o.process != model.process) {
        None => None,
        Some(own) => {
            ensure!(own.grids == model.grids && own.stimuli == model.stimuli, "the {} basis and the {} basis cover different grids or stimuli", own.basis(), model.basis());
            let rebuilt = rebuild_parts(&family_parts(own)?, &direct)?;
            let (summary, _) = baseline(&format!("{} basis", own.basis()), own, &cells, &arcs, &rebuilt, &direct, &centres)?;
            eprintln!("{}: {} basis alone with {} rows, worst {:.3} on the grid and {:.3} off it", target.name, own.basis(), summary.runs, summary.worst_on_grid, summary.worst_off_grid);
            Some(summary)
        }
    };

    let verification = Verification {
        target: target.name.clone(),
        process: target.point.process.clone(),
        basis: model.basis(),
        unseen: stimulus_entries(&on),
        worst_on_grid: worst_on,
        worst_on_grid_at: on_at,
        centres: all_centres.len(),
        worst_off_grid: worst_off,
        worst_off_grid_at: off_at,
        full_point_runs: requests.len(),
        prediction_runs: simulated.len(),
        arcs: arc_worst(&arcs, &on, &off),
        compared: deim_common.len() / 4,
        histograms,
        uniform: Some(uniform_summary),
        per_cell,
        own_basis,
    };
    run.save(&format!("verify_{}.json", target.name), &verification)?;
    Ok(verification)
}

/// Grids and families that miss their share of the bound, and arcs that miss the bound at a verified point.
/// Each basis lists its families once, and each process its arcs, over the verified points of that process.
pub fn misses(flow: &str, grids: &[GridResult], models: &[Model], verifications: &[Verification]) -> Vec<Miss> {
    let mut out: Vec<Miss> = grids.iter().filter(|g| !g.accepted).map(|g| grid_miss(format!("ebcor:{flow}:grid:{}", g.cell), g, "with a", "grid")).collect();
    let Some(own) = models.first() else { return out };
    for model in models {
        for f in model.families.iter().filter(|f| !f.met) {
            let figure = f.worst_by_k[f.k - 1];
            let reason = if model.process == own.process {
                format!("leave-one-out error {figure:.3} of the bound (share {SHARE:.2}) at k = {}", f.k)
            } else {
                format!("check error {figure:.3} of the bound (share {SHARE:.2}) at k = {} over the {} candidates of the greedy training, where the {} verification decides", f.k, model.process, model.process)
            };
            out.push(Miss { key: format!("{}{}", family_prefix(flow, &model.process, &own.process), f.kind), figure, reason });
        }
    }

    for model in models {
        let at_process: Vec<Verification> = verifications.iter().filter(|v| v.process == model.process).cloned().collect();
        let libraries = format!("every {} library of the run", model.process);
        for (name, figure, at) in missed_arcs(&at_process) {
            out.push(Miss {
                key: format!("{}{name}", arc_prefix(flow, &own.process, &model.process)),
                figure,
                reason: format!("left out of {libraries}: unseen-point error {figure:.3} of the bound at {at}"),
            });
        }
    }
    out
}

/// Cells whose fixed grid misses the interpolation share at the extreme training points of a joint process.
pub fn process_grid_misses(flow: &str, process: &str, grids: &[GridResult]) -> Vec<Miss> {
    let tail = format!("grid refined at the flow's own process, so the {process} verification decides");
    grids.iter().filter(|g| !g.accepted).map(|g| grid_miss(format!("ebcor:{flow}:grid:{process}:{}", g.cell), g, "on the", &tail)).collect()
}

/// The miss of a grid whose cell centres miss the interpolation share, with the grid's size between the two words given.
fn grid_miss(key: String, g: &GridResult, before: &str, after: &str) -> Miss {
    Miss {
        key,
        figure: g.worst_centre,
        reason: format!(
            "bilinear interpolation at the cell centres reaches {:.3} of the bound (share {SHARE:.2}) at {} {before} {}x{} {after}",
            g.worst_centre,
            g.worst_centre_at,
            g.grid.slews.len(),
            g.grid.loads.len()
        ),
    }
}

/// Arcs past the bound at any of the verified points given, each with its worst figure and where it was measured.
/// Given the points of one process, such an arc is left out of every library of that process.
pub fn missed_arcs(verifications: &[Verification]) -> Vec<(String, f64, String)> {
    let names: BTreeSet<String> = verifications.iter().flat_map(|v| v.arcs.iter().map(|a| a.name.clone())).collect();
    let mut out = Vec::new();
    for name in names {
        let mut worst: Option<(f64, String)> = None;
        for v in verifications {
            for arc in v.arcs.iter().filter(|a| a.name == name) {
                let error = arc.worst();
                if worst.as_ref().is_none_or(|(w, _)| !w.is_nan() && (error.is_nan() || error > *w)) {
                    worst = Some((error, format!("{} ({})", v.target, arc.worst_at())));
                }
            }
        }
        if let Some((figure, at)) = worst.filter(|(w, _)| !(*w <= 1.0)) {
            out.push((name, figure, at));
        }
    }
    out
}

/// The unseen-point gate on and off the grid.
pub fn gate(verifications: &[Verification]) -> Result<()> {
    if verifications.is_empty() {
        bail!("no verification point was run, so the unseen-point gate is undecided");
    }
    let mut misses = Vec::new();
    for v in verifications {
        if !(v.worst_on_grid <= 1.0) {
            misses.push(format!("{}: unseen entry {:.3} of the bound at {}", v.target, v.worst_on_grid, v.worst_on_grid_at));
        }
        if !(v.worst_off_grid <= 1.0) {
            misses.push(format!("{}: cell centre {:.3} of the bound at {}", v.target, v.worst_off_grid, v.worst_off_grid_at));
        }
    }
    if !misses.is_empty() {
        bail!("unseen-point gate missed:\n  {}", misses.join("\n  "));
    }
    eprintln!("unseen-point gate met at {} point(s)", verifications.len());
    Ok(())
}
