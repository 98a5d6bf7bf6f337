// Flow, path and inversion reports

use crate::crossing::{COLD, Found, HOT, SPAN, STEP};
use crate::deck::{Point, number};
use crate::flow::{basis_flags, extrapolated};
use crate::greedy::{Greedy, LEAST_UNCHOSEN, MOST_SNAPSHOTS, Round, Stop};
use crate::histogram::{add_pairs, histogram_table};
use crate::model::Model;
use crate::pending::{Miss, arc_prefix, omitted_arcs};
use crate::run::Run;
use crate::score::{Baseline, Worst, worst_kept};
use crate::stages::grid::GridResult;
use crate::stages::train::greedy_file;
use crate::table::{KINDS, SHARE};
use crate::scaling::{BASE_TEMP, BASE_VDD, CornerCount, TEMP_POINTS, VOLT_POINTS};
use crate::stages::inversion::{EntrySweep, Inversion, PATH_STEP, TableSweep, found_text, offset_mv, row_flag};
use crate::stages::paths::{ADDER, Compared, PATH_BOUND, PointPaths, worst_case_path, worst_path};
use crate::stages::predict::{Prediction, bends};
use crate::stages::step::StepStudy;
use crate::stages::verify::Verification;
use anyhow::{Context, Result, bail};
use std::fmt::Write;

/// Extrapolation column of a prediction row: the models' range and the basis span, or "no".
pub fn extrapolation_flag(training: &[Point], point: &Point) -> String {
    let mut words = Vec::new();
    if extrapolated(point.temp) {
        words.push("model extrapolation, outside -40 C to 125 C".to_string());
    }
    words.extend(basis_flags(training, point));
    if words.is_empty() { "no".to_string() } else { words.join("; ") }
}

#[allow(clippy::too_many_arguments)]
pub fn report(run: &Run, models: &[Model], grids: &[GridResult], step: &StepStudy, predictions: &[Prediction], verifications: &[Verification], missed: &[Miss], sections: &str, seconds: f64) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Ebcor {} flow", run.flow.name)?;
    writeln!(text)?;
    writeln!(text, "Written by `ebcor flow` (ebcor {}). Every figure below comes from the project's own ngspice decks, run by this flow or taken from its cache (counts at the end).", env!("CARGO_PKG_VERSION"))?;
    writeln!(text)?;
    writeln!(text, "Run: {}. Kit digest: {}.", run.run_id, run.digest)?;
    writeln!(text)?;
    writeln!(text, "## Time step")?;
    writeln!(text)?;
    writeln!(text, "| steps per edge | reltol | entries | worst change (%) | at |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    for round in &step.rounds {
        writeln!(text, "| {} | {:e} | {} | {:.3} | {} |", round.rule.steps_per_edge, round.rule.reltol, round.entries, round.worst_change_pct, round.worst_at)?;
    }
    writeln!(text)?;
    for joint in &step.joint {
        writeln!(text, "At {}, studied at its own extreme training points, the rule settles on {} steps per edge and reltol {:e}:", joint.process, joint.rule.steps_per_edge, joint.rule.reltol)?;
        writeln!(text)?;
        writeln!(text, "| steps per edge | reltol | entries | worst change (%) | at |")?;
        writeln!(text, "|---|---|---|---|---|")?;
        for round in &joint.rounds {
            writeln!(text, "| {} | {:e} | {} | {:.3} | {} |", round.rule.steps_per_edge, round.rule.reltol, round.entries, round.worst_change_pct, round.worst_at)?;
        }
        writeln!(text)?;
    }
    writeln!(text, "## Index grids")?;
    writeln!(text)?;
    writeln!(text, "| cell | slews | loads | rounds | worst cell centre (bound) | at | within budget | share met |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for g in grids {
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.3} | {} | {} | {} |",
            g.cell,
            g.grid.slews.len(),
            g.grid.loads.len(),
            g.rounds,
            g.worst_centre,
            g.worst_centre_at,
            g.within_budget,
            g.accepted
        )?;
    }
    writeln!(text)?;
    let model = models.first().context("the report was given no basis")?;
    let own: Vec<Verification> = verifications.iter().filter(|v| v.process == model.process).cloned().collect();
    writeln!(text, "## Families")?;
    writeln!(text)?;
    writeln!(text, "{} training points, {} entries for each family.", model.training.len(), model.rows.len())?;
    writeln!(text)?;
    text += &family_table(model);
    writeln!(text)?;
    writeln!(text, "## Predictions")?;
    writeln!(text)?;
    writeln!(text, "| target | process | V | C | basis | arc and capacitance decks | extrapolation | default tables with bend points | worst bend before (share) | worst bend written (share) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    for p in predictions {
        let served = models.iter().find(|m| m.process == p.target.point.process);
        let basis = served.map_or("none".to_string(), Model::basis_label);
        let flag = extrapolation_flag(&model.training, &p.target.point);
        let bent = match served {
            Some(m) => bends(m, &p.entries)?,
            None => bail!("no basis serves prediction {} at process {}", p.target.name, p.target.point.process),
        };
        writeln!(
            text,
            "| {} | {} | {} | {} | {basis} | {} | {} | {} of {} ({} points) | {:.3} at {} | {:.3} at {} |",
            p.target.name,
            p.target.point.process,
            number(p.target.point.vdd),
            number(p.target.point.temp),
            p.runs,
            flag,
            bent.gained,
            bent.tables,
            bent.points,
            bent.worst_before,
            bent.worst_before_at,
            bent.worst_after,
            bent.worst_after_at
        )?;
    }
    writeln!(text)?;
    writeln!(
        text,
        "A default table is checked on an 8 by 8 sub-grid of every grid cell: its bilinear lookup against the largest of its side states' lookups, in units of the interpolation share (2% or 0.8 ps). Where a bend exceeds the share, the table gains index points at the crossings of its side states, each value the largest of their lookups there, and no deck is run for it."
    )?;
    writeln!(text)?;
    writeln!(text, "## Unseen points")?;
    writeln!(text)?;
    writeln!(text, "| target | process | basis | unseen entries | worst on grid (bound) | at | cell centres | worst off grid (bound) | at | decks for a full point |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    for v in verifications {
        writeln!(text, "| {} | {} | {} | {} | {:.3} | {} | {} | {:.3} | {} | {} |", v.target, v.process, v.basis, v.unseen, v.worst_on_grid, v.worst_on_grid_at, v.centres, v.worst_off_grid, v.worst_off_grid_at, v.full_point_runs)?;
    }
    writeln!(text)?;
    writeln!(text, "## Written arcs")?;
    writeln!(text)?;
    let omitted = omitted_arcs(&arc_prefix(&run.flow.name, &model.process, &model.process), missed);
    if own.is_empty() {
        // A run of one joint process verifies no point of the own process
        writeln!(text, "No {} point is verified by this flow, so no {} arc is scored here and no uniform subsample or histogram of the {} basis is given.", model.process, model.process, model.process)?;
        writeln!(text)?;
    } else {
        text += &written_arcs_text(&own, &omitted)?;
        text += &comparison_text(model, &own, &omitted, 2)?;
    }
    if models.len() > 1 {
        text += &process_text(run, models, predictions, verifications, missed)?;
    }
    writeln!(text, "## Shares not met")?;
    writeln!(text)?;
    if missed.is_empty() {
        writeln!(text, "Every grid and family met its share of the bound.")?;
    } else {
        writeln!(text, "| pending key | reason |")?;
        writeln!(text, "|---|---|")?;
        for miss in missed {
            writeln!(text, "| {} | {} |", miss.key, miss.reason)?;
        }
    }
    writeln!(text)?;
    text += sections;
    writeln!(text)?;
    let count = |counter: &std::sync::atomic::AtomicUsize| counter.load(std::sync::atomic::Ordering::Relaxed);
    let pool = &run.pool;
    writeln!(
        text,
        "Decks: {} run, {} from the cache, {} failed. Of the decks run, {} ran as entries of {} grouped ngspice runs, and {} entries that failed in their group ran again alone. The flow took {:.0} s with {} ngspice workers.",
        count(&pool.runs),
        count(&pool.hits),
        count(&pool.failures),
        count(&pool.grouped),
        count(&pool.group_runs),
        count(&pool.alone),
        seconds,
        pool.jobs
    )?;
    std::fs::write(run.out.join("report.md"), &text)?;
    Ok(text)
}

/// Family table of one basis: order, energy kept, amplification and leave-one-out error of each kind.
pub fn family_table(model: &Model) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "| family | k | energy kept | amplification | leave-one-out worst (bound) | share met |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for f in &model.families {
        let _ = writeln!(text, "| {} | {} | {:.8} | {:.2} | {:.3} | {} |", f.kind, f.k, f.energy, f.amplification, f.worst_by_k[f.k - 1], f.met);
    }
    let _ = writeln!(text, "\nDEIM entries of each family (slew in ns, load in pF), in the order of their choice:\n");
    for f in &model.families {
        let entries: Vec<String> = f.indices.iter().map(|i| deim_entry(model, *i)).collect();
        let _ = writeln!(text, "- {}: {}", f.kind, entries.join("; "));
    }
    text
}

/// One DEIM entry as its stimulus, slew and load, or the bare row where the basis file has no such row.
fn deim_entry(model: &Model, index: usize) -> String {
    let Some(row) = model.rows.get(index) else { return format!("row {index}, which the basis does not hold") };
    let grid = model.grids.get(row.stimulus);
    match (model.stimuli.get(row.stimulus), grid.and_then(|g| g.slews.get(row.slew)), grid.and_then(|g| g.loads.get(row.load))) {
        (Some(stimulus), Some(slew), Some(load)) => format!("{} slew {slew} load {load}", stimulus.label()),
        _ => format!("row {index}, whose stimulus or grid point the basis does not hold"),
    }
}

/// Worst error of each arc over the verified points of one process, and of the arcs that its libraries hold.
pub fn written_arcs_text(verifications: &[Verification], omitted: &[String]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the largest value over its side states in the direct runs, delay and transition each on its own.")?;
    writeln!(text)?;
    writeln!(text, "| arc | worst on grid | at | worst off grid | at | written |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    if let Some(first) = verifications.first() {
        for arc in &first.arcs {
            let over = Worst::over(arc.name.clone(), verifications.iter().flat_map(|v| v.arcs.iter().filter(|a| a.name == arc.name)));
            let written = if omitted.contains(&arc.name) { "left out" } else { "yes" };
            writeln!(text, "| {} | {:.3} | {} | {:.3} | {} | {written} |", over.name, over.on_grid, over.on_grid_at, over.off_grid, over.off_grid_at)?;
        }
    }
    writeln!(text)?;
    writeln!(text, "Worst unseen-point error of the arcs that the libraries hold, in units of the bound:")?;
    writeln!(text)?;
    writeln!(text, "| target | arcs written | worst on grid | at | worst off grid | at |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for v in verifications {
        let kept = worst_kept(&v.arcs, omitted);
        writeln!(text, "| {} | {} | {:.3} | {} | {:.3} | {} |", v.target, kept.name, kept.on_grid, kept.on_grid_at, kept.off_grid, kept.off_grid_at)?;
    }
    writeln!(text)?;
    Ok(text)
}

/// The joint processes: their basis, the decks and errors of each process and basis, and their written arcs.
pub fn process_text(run: &Run, models: &[Model], predictions: &[Prediction], verifications: &[Verification], missed: &[Miss]) -> Result<String> {
    let own = models.first().context("the report was given no basis")?;
    let mut text = String::new();
    let joint: Vec<&Model> = models.iter().filter(|m| m.process != own.process).collect();
    let names: Vec<&str> = joint.iter().map(|m| m.process.as_str()).collect();
    writeln!(text, "## Process corners")?;
    writeln!(text)?;
    writeln!(
        text,
        "The {} targets are each predicted from a joint basis of their own process, which starts from the {} {} snapshots and gains full tables of its own process by greedy selection. All bases share the grids and the {} entries of each family, and their rows are scaled by the tolerances of the {} basis. DEIM entries and capacitance decks are simulated at the target's own process. The {} basis keeps its own families, so its libraries are those of a flow without joint processes.",
        names.join(" and "),
        own.training.len(),
        own.process,
        own.rows.len(),
        own.process,
        own.process
    )?;
    writeln!(text)?;
    for model in &joint {
        text += &greedy_text(run, model, own)?;
    }

    // Each process with its own basis and, at a joint process, the own basis alone
    writeln!(text, "### Bases at each process")?;
    writeln!(text)?;
    writeln!(text, "Decks per point are the DEIM entries of the basis plus the capacitance decks, at each target. The {} basis at a joint process is rebuilt from the direct values at its own DEIM entries, and it is reported only. The worst errors are over every written arc at the verified points of the process, in units of the bound.", own.process)?;
    writeln!(text)?;
    writeln!(text, "| process | basis | decks per point | verified points | worst on grid | at | worst off grid | at |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for model in models {
        let at_process: Vec<&Verification> = verifications.iter().filter(|v| v.process == model.process).collect();
        let capacitance = predictions.iter().find(|p| p.target.point.process == model.process).map_or(0, |p| p.capacitances.len());
        let omitted = omitted_arcs(&arc_prefix(&run.flow.name, &own.process, &model.process), missed);
        let kept = Worst::over(model.basis_label(), at_process.iter().map(|v| worst_kept(&v.arcs, &omitted)).collect::<Vec<_>>().iter());
        let rows = at_process.first().map_or(crate::model::deim_rows(model).len(), |v| v.prediction_runs);
        writeln!(text, "| {} | {} | {} | {} | {:.3} | {} | {:.3} | {} |", model.process, model.basis_label(), rows + capacitance, at_process.len(), kept.on_grid, kept.on_grid_at, kept.off_grid, kept.off_grid_at)?;
        if model.process == own.process {
            continue;
        }
        let alone: Vec<&Baseline> = at_process.iter().filter_map(|v| v.own_basis.as_ref()).collect();
        if alone.len() != at_process.len() {
            writeln!(text, "| {} | {} alone | - | {} | not rebuilt at every point | - | - | - |", model.process, own.basis_label(), at_process.len())?;
            continue;
        }
        let worst = Worst::over(format!("{} alone", own.basis_label()), alone.iter().map(|b| worst_kept(&b.arcs, &omitted)).collect::<Vec<_>>().iter());
        let runs = alone.first().map_or(0, |b| b.runs);
        writeln!(text, "| {} | {} | {} | {} | {:.3} | {} | {:.3} | {} |", model.process, worst.name, runs + capacitance, at_process.len(), worst.on_grid, worst.on_grid_at, worst.off_grid, worst.off_grid_at)?;
    }
    writeln!(text)?;

    // Written arcs and the uniform subsample at each joint process
    for model in &joint {
        let at_process: Vec<Verification> = verifications.iter().filter(|v| v.process == model.process).cloned().collect();
        let omitted = omitted_arcs(&arc_prefix(&run.flow.name, &own.process, &model.process), missed);
        writeln!(text, "### Written arcs at {}", model.process)?;
        writeln!(text)?;
        text += &written_arcs_text(&at_process, &omitted)?;
        text += &comparison_text(model, &at_process, &omitted, 4)?;
    }
    Ok(text)
}

/// Grid acceptance, greedy rounds and families of the joint basis of one process.
fn greedy_text(run: &Run, model: &Model, own: &Model) -> Result<String> {
    let process = &model.process;
    let greedy: Greedy = run.load(&greedy_file(process))?;
    let accepted: Vec<GridResult> = run.load(&format!("grids_{process}.json"))?;
    let mut text = String::new();
    writeln!(text, "### Joint basis at {process}")?;
    writeln!(text)?;
    writeln!(text, "The grids were refined at {}. Before the greedy training, the centre of every grid cell of every arc was simulated at the extreme {process} training points and compared with bilinear interpolation of the direct tables there, in units of the bound (share {SHARE:.2}):", own.process)?;
    writeln!(text)?;
    writeln!(text, "| cell | worst cell centre (bound) | at | share met |")?;
    writeln!(text, "|---|---|---|---|")?;
    for g in &accepted {
        writeln!(text, "| {} | {:.3} | {} | {} |", g.cell, g.worst_centre, g.worst_centre_at, g.accepted)?;
    }
    writeln!(text)?;
    let (decks, full) = greedy.decks();
    writeln!(
        text,
        "The candidates are the flow's {} training points at {process}. In every round the DEIM rows of the current basis at its largest order and {} check rows (the four corners and the middle of every stimulus's table, and every 16th row) were simulated at every candidate that was not taken. A check error is the worst error of a candidate's check rows that are not DEIM rows, rebuilt from its own DEIM values, in units of each entry's own bound. The order of each family is chosen in every round at every candidate, a snapshot over all its rows. The snapshot taken is the candidate with the worst check error over the families that have not stopped at their floor, so it can differ from the worst over all four. The loop stopped with {} snapshot(s) after {} round(s): {}. It ran {decks} decks at the candidates, against {full} for full tables at all {} candidates.",
        greedy.candidates.len(),
        greedy.check_rows.len(),
        greedy.chosen.len(),
        greedy.rounds.len(),
        match greedy.stop {
            Stop::Met => "every family meets the share at every candidate".to_string(),
            Stop::Floor => "every family that misses the share stopped at its floor, where a snapshot lowered the others' worst check error by less than a fifth".to_string(),
            Stop::Snapshots => format!("the process has its most snapshots ({MOST_SNAPSHOTS})"),
            Stop::Candidates => format!("another snapshot would leave fewer than {LEAST_UNCHOSEN} candidates unchosen"),
        },
        greedy.candidates.len()
    )?;
    writeln!(text)?;
    writeln!(text, "| round | orders ({}) | worst check error (bound) | at | snapshot taken | check decks | DEIM decks | snapshot decks | stopped at the floor |", KINDS.join(", "))?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    for round in &greedy.rounds {
        let orders: Vec<String> = round.scores.iter().map(|s| s.k.to_string()).collect();
        let worst = (0..greedy.candidates.len()).filter_map(|c| round_check(round, c).map(|e| (e, c))).fold(None, |w: Option<(f64, usize)>, (e, c)| if w.is_none_or(|(b, _)| e > b || e.is_nan()) { Some((e, c)) } else { w });
        let (worst, at) = worst.map_or(("none".to_string(), "-".to_string()), |(e, c)| (format!("{e:.3}"), greedy.candidates[c].label.clone()));
        let taken = round.taken.map_or("none".to_string(), |c| greedy.candidates[c].label.clone());
        let floored = if round.floored.is_empty() { "none".to_string() } else { round.floored.join(", ") };
        writeln!(text, "| {} | {} | {worst} | {at} | {taken} | {} | {} | {} | {floored} |", round.round, orders.join(", "), round.decks.checks, round.decks.deim, round.decks.snapshot)?;
    }
    writeln!(text)?;
    writeln!(text, "Check error of every candidate in each round, the worst over the four families at their orders, in units of the bound (taken: its full tables joined the snapshots at the end of that round):")?;
    writeln!(text)?;
    let heads: Vec<String> = greedy.rounds.iter().map(|r| format!("round {}", r.round)).collect();
    writeln!(text, "| candidate | {} |", heads.join(" | "))?;
    writeln!(text, "|---|{}", "---|".repeat(heads.len()))?;
    for (c, candidate) in greedy.candidates.iter().enumerate() {
        let cells: Vec<String> = greedy
            .rounds
            .iter()
            .map(|r| match (round_check(r, c), r.taken == Some(c)) {
                (Some(e), true) => format!("{e:.3} taken"),
                (Some(e), false) => format!("{e:.3}"),
                (None, _) => "snapshot".to_string(),
            })
            .collect();
        writeln!(text, "| {} | {} |", candidate.label, cells.join(" | "))?;
    }
    writeln!(text)?;
    writeln!(text, "Families of the joint basis as written, from the last round. The worst error is over every candidate at the written order, a snapshot over all its rows. The {} leave-one-out error of the same kind is the floor that truncation and amplification set.", own.process)?;
    writeln!(text)?;
    writeln!(text, "| family | k | energy kept | amplification | worst error (bound) | worst unchosen candidate | {} leave-one-out floor | share met |", own.process)?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for (kind, f) in model.families.iter().enumerate() {
        let at = greedy.last_worst(kind).map_or("none".to_string(), |(e, c)| format!("{e:.3} at {}", greedy.candidates[c].label));
        let floor = greedy.floors.get(kind).map_or("none".to_string(), |v| format!("{v:.3}"));
        writeln!(text, "| {} | {} | {:.8} | {:.2} | {:.3} | {at} | {floor} | {} |", f.kind, f.k, f.energy, f.amplification, f.worst_by_k[f.k - 1], f.met)?;
    }
    writeln!(text)?;
    Ok(text)
}

/// Check error of one candidate in one round, the worst over the families, none for a snapshot.
fn round_check(round: &Round, candidate: usize) -> Option<f64> {
    let errors: Vec<f64> = round.scores.iter().filter_map(|s| s.checks.get(candidate).copied().flatten()).collect();
    if errors.is_empty() {
        return None;
    }
    Some(errors.iter().fold(0.0, |a: f64, b| if a.is_nan() || b.is_nan() { f64::NAN } else { a.max(*b) }))
}

/// DEIM against the uniform subsample and the per-cell families, with the histograms summed over the verified points.
pub fn comparison_text(model: &Model, verifications: &[Verification], omitted: &[String], depth: usize) -> Result<String> {
    let (title, section) = ("#".repeat(depth), "#".repeat(depth + 1));
    let mut text = String::new();
    writeln!(text, "{title} DEIM against a uniform subsample")?;
    writeln!(text)?;
    writeln!(text, "The uniform subsample places each family's k rows at the centres of k equal blocks of the row order and rebuilds with the same basis, from the direct values at those rows. Both are scored against the direct tables, in units of the bound, over the arcs that the libraries hold ({} left out).", omitted.len())?;
    writeln!(text)?;
    writeln!(text, "| target | DEIM rows | DEIM worst on grid | DEIM worst off grid | uniform rows | uniform worst on grid | at | uniform worst off grid | singular |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    for v in verifications {
        let u = v.uniform.as_ref().context("verification has no uniform subsample")?;
        let singular = if u.singular.is_empty() { "none".to_string() } else { u.singular.join("; ") };
        let (d, w) = (worst_kept(&v.arcs, omitted), worst_kept(&u.arcs, omitted));
        writeln!(text, "| {} | {} | {:.3} | {:.3} | {} | {:.3} | {} | {:.3} | {singular} |", v.target, v.prediction_runs, d.on_grid, d.off_grid, u.runs, w.on_grid, w.on_grid_at, w.off_grid)?;
    }
    writeln!(text)?;
    let mut sum = Vec::new();
    for v in verifications {
        add_pairs(&mut sum, &v.histograms)?;
    }
    let compared: usize = verifications.iter().map(|v| v.compared).sum();
    writeln!(text, "{section} Histograms")?;
    writeln!(text)?;
    writeln!(text, "Unseen-entry errors on the grid, in units of the bound, summed over {} verified point(s). Both selections are counted over the same {compared} entries, those that neither simulated, each entry once for every kind. Bins are closed at their upper edge.", verifications.len())?;
    writeln!(text)?;
    text += &histogram_table(&sum);
    writeln!(text)?;
    if !model.cell_families.is_empty() {
        writeln!(text, "{title} Per-cell families")?;
        writeln!(text)?;
        writeln!(text, "One family for each cell and kind, trained on the same snapshots and rebuilt at each verified point from the direct values at its own DEIM rows.")?;
        writeln!(text)?;
        writeln!(text, "| cell | kind | k | energy kept | amplification | leave-one-out worst (bound) |")?;
        writeln!(text, "|---|---|---|---|---|---|")?;
        for f in &model.cell_families {
            writeln!(text, "| {} | {} | {} | {:.8} | {:.2} | {:.3} |", f.cell, f.kind, f.k, f.energy, f.amplification, f.worst_by_k[f.k - 1])?;
        }
        writeln!(text)?;
        writeln!(text, "Worst errors over the arcs that the libraries hold, in units of the bound:")?;
        writeln!(text)?;
        writeln!(text, "| target | library-wide rows | worst on grid | worst off grid | per-cell rows | worst on grid | at | worst off grid | at |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
        for v in verifications {
            let c = v.per_cell.as_ref().context("verification has no per-cell study")?;
            let (d, p) = (worst_kept(&v.arcs, omitted), worst_kept(&c.arcs, omitted));
            writeln!(text, "| {} | {} | {:.3} | {:.3} | {} | {:.3} | {} | {:.3} | {} |", v.target, v.prediction_runs, d.on_grid, d.off_grid, c.runs, p.on_grid, p.on_grid_at, p.off_grid, p.off_grid_at)?;
        }
        writeln!(text)?;
    }
    Ok(text)
}

/// The paths report: every path with its OpenSTA and ngspice delay and error.
pub fn paths_report(run_id: &str, results: &[PointPaths], settings: &crate::flow::PathSettings, depth: usize) -> String {
    let (title, section) = ("#".repeat(depth), "#".repeat(depth + 1));
    let mut text = String::new();
    writeln!(text, "{title} Timed paths\n").unwrap();
    writeln!(text, "Run: {run_id}\n").unwrap();
    writeln!(
        text,
        "OpenSTA times each path with tcl/time_paths.tcl on the written Liberty, with an input transition of {} ns and a load of {} pF on every output, \
         and ngspice simulates the same netlist with the kit's subcircuits at the same point. The error is OpenSTA's delay against ngspice's, and the bound is {}%.\n",
        number(settings.slew),
        number(settings.load),
        100.0 * PATH_BOUND
    )
    .unwrap();
    writeln!(
        text,
        "Each simulated adder path is also timed under its own vector: set_case_analysis sets every other primary input, and tcl/time_paths.tcl disables every arc that OpenSTA then lists as disabled by a constant: each arc whose `when` is false, the default arc of each pin whose side inputs are constant, and the arcs of constant inputs. \
         OpenSTA's default timing takes the largest arc over the side states at such a pin, while the simulation holds one vector, so the first error holds that spread and the second does not. Both are held to the bound.\n"
    )
    .unwrap();
    writeln!(text, "| point | paths | worst error | worst path | worst adder error under its vector | that path |\n|---|---|---|---|---|---|").unwrap();
    for point in results {
        let case = match worst_case_path(&point.compared) {
            Some(w) => format!("{:+.2}% | {} {}", 100.0 * w.case_error().unwrap_or(f64::NAN), w.design, w.path),
            None => "none | none".to_string(),
        };
        match worst_path(&point.compared) {
            Some(w) => writeln!(text, "| {} | {} | {:+.2}% | {} {} | {case} |", point.point, point.compared.len(), 100.0 * w.error(), w.design, w.path).unwrap(),
            None => writeln!(text, "| {} | 0 | none | none | {case} |", point.point).unwrap(),
        }
    }
    for point in results {
        writeln!(text, "\n{section} {}\n", point.point).unwrap();
        match &point.unmapped {
            Some(reason) => writeln!(text, "The adder was not mapped: {reason}\n").unwrap(),
            None => {
                let cells: Vec<String> = point.adder_cells.iter().map(|(cell, count)| format!("{count} {cell}")).collect();
                let adder: Vec<&Compared> = point.compared.iter().filter(|c| c.design == ADDER).collect();
                let rows: usize = adder.iter().map(|c| 1 + c.repeats.len()).sum::<usize>() + point.false_paths.iter().map(|f| 1 + f.repeats.len()).sum::<usize>();
                writeln!(
                    text,
                    "ABC mapped the adder to {}. OpenSTA gave {} adder rows, which hold {} distinct paths (pins and edges). \
                     In falling delay order, the first {} distinct true paths and the false ones before them take {rows} rows, {} of which repeat an earlier path through another arc of a cell. \
                     The worst path timed again from the SDF that OpenSTA wrote arrives at {} ns.\n",
                    cells.join(", "),
                    point.candidates,
                    point.distinct,
                    adder.len(),
                    rows - adder.len() - point.false_paths.len(),
                    point.sdf_arrival.map(number).unwrap_or_else(|| "none".into())
                )
                .unwrap();
                writeln!(text, "| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |\n|---|---|---|---|---|---|---|---|---|---|").unwrap();
                for (n, c) in adder.iter().enumerate() {
                    let ends: Vec<&str> = c.path.split_whitespace().collect();
                    let (start, end) = (format!("{} {}", ends[0], ends[1]), format!("{} {}", ends[ends.len() - 2], ends[ends.len() - 1]));
                    let repeats = if c.repeats.is_empty() { "none".to_string() } else { c.repeats.iter().map(|a| format!("{a:.5}")).collect::<Vec<_>>().join(", ") };
                    let (case, case_error) = match (c.case_sta, c.case_error()) {
                        (Some(sta), Some(error)) => (format!("{sta:.5}"), format!("{:+.2}%", 100.0 * error)),
                        _ => ("none".to_string(), "none".to_string()),
                    };
                    writeln!(text, "| {} | {start} | {end} | {} | {:.5} | {repeats} | {case} | {:.5} | {:+.2}% | {case_error} |", n + 1, 1 + c.repeats.len(), c.sta, c.spice, 100.0 * c.error()).unwrap();
                }
                writeln!(text).unwrap();
            }
        }
        writeln!(text, "| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |\n|---|---|---|---|---|---|---|---|").unwrap();
        for c in &point.compared {
            let (case, case_error) = match (c.case_sta, c.case_error()) {
                (Some(sta), Some(error)) => (format!("{sta:.5}"), format!("{:+.2}%", 100.0 * error)),
                _ => ("not timed (sides tied)".to_string(), "none".to_string()),
            };
            writeln!(text, "| {} | {} | {:.5} | {case} | {:.5} | {:+.2}% | {case_error} | {} |", c.design, c.side, c.sta, c.spice, 100.0 * c.error(), c.path).unwrap();
        }
        if !point.false_paths.is_empty() {
            writeln!(text, "\nFalse adder paths, passed over in falling delay order:\n").unwrap();
            writeln!(text, "| OpenSTA (ns) | OpenSTA rows | enumeration | path |\n|---|---|---|---|").unwrap();
            for f in &point.false_paths {
                writeln!(text, "| {:.5} | {} | {} | {} |", f.arrival, 1 + f.repeats.len(), f.result, f.path).unwrap();
            }
        }
    }
    text
}

/// The inversion report at a heading depth.
pub fn inversion_report(run: &Run, inversion: &Inversion, depth: usize) -> String {
    let h = |level: usize| "#".repeat(depth + level - 1);
    let mut text = String::new();
    let flag = row_flag(run, &[COLD, HOT]);
    let _ = writeln!(text, "{} Inversion supply and worst corner\n", h(1));
    let _ = writeln!(text, "Written by `ebcor inversion` (ebcor {}). Run: {}. Kit digest: {}. Every figure comes from the project's own ngspice decks.\n", env!("CARGO_PKG_VERSION"), inversion.run, run.digest);
    let _ = writeln!(text, "The difference is delay at {} C minus delay at {} C. Every row uses -55 C, which is model extrapolation, and its flag column says so.", number(HOT), number(COLD));
    for note in &inversion.notes {
        let _ = writeln!(text, "Flag: {note}.");
    }
    let _ = writeln!(text);

    // Sweep
    let _ = writeln!(text, "{} DEIM sweep\n", h(2));
    let _ = writeln!(
        text,
        "{} supplies from {} V to {} V in {} mV steps at both temperatures, {} arc decks. A crossing is a sign change between two supplies, placed by linear interpolation.\n",
        inversion.supplies.len(),
        number(inversion.supplies[0]),
        number(*inversion.supplies.last().unwrap()),
        number(STEP * 1e3),
        inversion.sweep_decks
    );
    let _ = writeln!(text, "| table | entries | one crossing | none | two or more | lowest estimate (V) | at | highest estimate (V) | at | flag |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|");
    let place = |e: Option<&EntrySweep>| e.map_or(("none".to_string(), "-".to_string()), |e| (format!("{:.3}", e.crossings[0]), format!("slew {} load {}", number(e.slew), number(e.load))));
    for t in &inversion.tables {
        let (low, low_at) = place(t.extreme(false));
        let (high, high_at) = place(t.extreme(true));
        let _ = writeln!(text, "| {} | {} | {} | {} | {} | {low} | {low_at} | {high} | {high_at} | {flag} |", t.name, t.entries.len(), t.count(1), t.count(0), t.several().count());
    }
    let _ = writeln!(text);
    let several: Vec<(&TableSweep, &EntrySweep)> = inversion.tables.iter().flat_map(|t| t.several().map(move |e| (t, e))).collect();
    if several.is_empty() {
        let _ = writeln!(text, "No entry shows two or more estimated crossings.\n");
    } else {
        let _ = writeln!(text, "Entries with two or more estimated crossings. None of them is given a single crossing.\n");
        let _ = writeln!(text, "| table | slew | load | estimated crossings (V) | flag |");
        let _ = writeln!(text, "|---|---|---|---|---|");
        for (t, e) in several {
            let list: Vec<String> = e.crossings.iter().map(|c| format!("{c:.3}")).collect();
            let _ = writeln!(text, "| {} | {} | {} | {} | {flag} |", t.name, number(e.slew), number(e.load), list.join(", "));
        }
        let _ = writeln!(text);
    }

    // Cells
    let _ = writeln!(text, "Crossings of each cell over its delay tables. The estimates are the DEIM sweep's single crossings; the direct range runs from the lowest to the highest end of the cell's direct brackets.\n");
    let _ = writeln!(text, "| cell | entries | one crossing | none | two or more | estimates (V) | direct brackets (V) | flag |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    let mut cells: Vec<&str> = Vec::new();
    for t in &inversion.tables {
        if !cells.contains(&t.cell.as_str()) {
            cells.push(&t.cell);
        }
    }
    for cell in cells {
        let tables: Vec<&TableSweep> = inversion.tables.iter().filter(|t| t.cell == cell).collect();
        let estimates: Vec<f64> = tables.iter().flat_map(|t| t.entries.iter().filter(|e| e.crossings.len() == 1).map(|e| e.crossings[0])).collect();
        let ends: Vec<f64> = inversion
            .brackets
            .iter()
            .filter(|b| tables.iter().any(|t| t.name == b.table))
            .flat_map(|b| &b.found)
            .flat_map(|f| match f {
                Found::Bracket { low, high } => vec![low.vdd, high.vdd],
                Found::None { .. } => Vec::new(),
            })
            .collect();
        let range = |values: &[f64], digits: usize| {
            let least = values.iter().copied().fold(f64::INFINITY, f64::min);
            let most = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            if values.is_empty() { "none".to_string() } else { format!("{least:.digits$} to {most:.digits$}") }
        };
        let sum = |crossings: usize| tables.iter().map(|t| t.count(crossings)).sum::<usize>();
        let several: usize = tables.iter().map(|t| t.several().count()).sum();
        let entries: usize = tables.iter().map(|t| t.entries.len()).sum();
        let _ = writeln!(text, "| {cell} | {entries} | {} | {} | {several} | {} | {} | {flag} |", sum(1), sum(0), range(&estimates, 3), range(&ends, 4));
    }
    let _ = writeln!(text);

    // Brackets
    let _ = writeln!(text, "{} Direct brackets\n", h(2));
    let _ = writeln!(text, "Paired decks that differ only in their `.temp` line start at the DEIM estimate (or, with no estimated crossing, at the sweep's end where the difference is smallest), step outward in {} mV and bisect to {} mV between {} V and {} V. The offset is the estimate less the bracket's middle. A search that meets the sign change on its first step keeps the estimate as one end of its bracket, so an offset of half the bracket's width (3.1 mV of a 6.25 mV bracket) means that the estimate lies inside the bracket.\n", number(STEP * 1e3), number(crate::crossing::RESOLUTION * 1e3), number(SPAN.0), number(SPAN.1));
    let _ = writeln!(text, "| table | entry | slew | load | DEIM estimate (V) | start (V) | direct result | offset (mV) | pairs | flag |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|");
    for b in &inversion.brackets {
        if b.found.is_empty() {
            let _ = writeln!(text, "| {} | {} | - | - | - | - | no entry of the table has exactly one estimated crossing | - | 0 | {flag} |", b.table, b.role);
            continue;
        }
        let estimates = if b.estimates.is_empty() { "none".to_string() } else { b.estimates.iter().map(|e| format!("{e:.3}")).collect::<Vec<_>>().join(", ") };
        let starts = b.starts.iter().map(|s| number(*s)).collect::<Vec<_>>().join(", ");
        let results = b.found.iter().map(found_text).collect::<Vec<_>>().join("; ");
        let offsets: Vec<String> = b.found.iter().filter_map(|f| b.estimates.iter().map(|e| offset_mv(*e, f)).filter_map(|o| o).min_by(|a, c| a.abs().total_cmp(&c.abs()))).map(|o| format!("{o:+.1}")).collect();
        let offsets = if offsets.is_empty() { "-".to_string() } else { offsets.join(", ") };
        let _ = writeln!(text, "| {} | {} | {} | {} | {estimates} | {starts} | {results} | {offsets} | {} | {flag} |", b.table, b.role, number(b.slew), number(b.load), b.pairs);
    }
    let _ = writeln!(text);

    // Paths
    let _ = writeln!(text, "{} Paths\n", h(2));
    if inversion.paths.is_empty() {
        let _ = writeln!(text, "This flow brackets no paths.\n");
    } else {
        let _ = writeln!(text, "Each distinct path of the paths stage (timed at {}) runs as the paths stage's deck with only the supply and `.temp` changed. A direct sweep in {} mV steps seeds each search, because no DEIM model of a whole path exists.\n", inversion.path_points.join(", "), number(PATH_STEP * 1e3));
        let _ = writeln!(text, "| path | sweep estimate (V) | direct result | pairs | flag |");
        let _ = writeln!(text, "|---|---|---|---|---|");
        for p in &inversion.paths {
            let estimates = if p.estimates.is_empty() { "none".to_string() } else { p.estimates.iter().map(|e| format!("{e:.3}")).collect::<Vec<_>>().join(", ") };
            let results = p.found.iter().map(found_text).collect::<Vec<_>>().join("; ");
            let _ = writeln!(text, "| {} | {estimates} | {results} | {} | {flag} |", p.path, p.pairs);
        }
        let _ = writeln!(text);
    }

    // Worst corners
    let _ = writeln!(text, "{} Worst corner at the flight supplies\n", h(2));
    let _ = writeln!(text, "The direct worst corner of every entry comes from direct full tables at -55 C and 125 C. A setup check takes the larger value as worst and a hold check the smaller. Where the two differ by less than the measurement share (1% of the larger or 0.4 ps) both are worst. Linear scaling and Ebcor's DEIM tables each name their worst corner under the same check, and a pick is wrong where it shares no corner with the direct one. The flow's own flight supplies are setup checks.\n");
    for c in &run.flow.inversion.corners {
        let _ = writeln!(text, "At {} {} V ({} check), linear scaling starts from the direct tables of {}, and Ebcor's pick comes from the joint basis.", c.process, number(c.vdd), c.check.label(), c.base);
    }
    if !run.flow.inversion.corners.is_empty() {
        let _ = writeln!(text);
    }
    let _ = writeln!(text, "| process | supply (V) | check | cell | kind | entries | direct cold | direct hot | direct both | linear picks | linear wrong | Ebcor picks | Ebcor wrong | flag |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    let picks = |cold: usize, hot: usize, entries: usize| match (cold, hot) {
        (_, 0) if cold == entries => "cold".to_string(),
        (0, _) if hot == entries => "hot".to_string(),
        (cold, hot) => format!("cold {cold}, hot {hot}, equal {}", entries - cold - hot),
    };
    for c in &inversion.corners {
        let (linear, ebcor) = (picks(c.linear_cold, c.linear_hot, c.entries), picks(c.ebcor_cold, c.ebcor_hot, c.entries));
        let _ = writeln!(text, "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {linear} | {} | {ebcor} | {} | {flag} |", c.process, number(c.vdd), c.check.label(), c.cell, c.kind, c.entries, c.cold, c.hot, c.both, percent(c.linear_wrong, c.entries), percent(c.ebcor_wrong, c.entries));
    }
    let _ = writeln!(text);
    let mut supplies: Vec<(String, f64)> = inversion.corners.iter().map(|c| (c.process.clone(), c.vdd)).collect();
    supplies.dedup();
    for (process, vdd) in supplies {
        let at: Vec<&CornerCount> = inversion.corners.iter().filter(|c| c.process == process && c.vdd == vdd).collect();
        let total: usize = at.iter().map(|c| c.entries).sum();
        let _ = writeln!(
            text,
            "At {process} {} V ({} check) over {total} entries and kinds: linear scaling picks a wrong corner at {}, Ebcor at {}; the direct tables give both corners at {}.",
            number(vdd),
            at[0].check.label(),
            percent(at.iter().map(|c| c.linear_wrong).sum(), total),
            percent(at.iter().map(|c| c.ebcor_wrong).sum(), total),
            percent(at.iter().map(|c| c.both).sum(), total)
        );
    }
    if !inversion.path_points.is_empty() {
        let _ = writeln!(text, "\nPaths are timed at {}.", inversion.path_points.join(", "));
    }
    let _ = writeln!(text);

    // Baseline
    let b = &inversion.baseline;
    let _ = writeln!(text, "{} Linear-scaling baseline\n", h(2));
    let _ = writeln!(text, "Base tables are direct full tables at {} V and {} C. The factors are least-squares fits over {} reference entries at {} V and at {} C, each value scaled as base x (1 + k_volt dV) x (1 + k_temp dT).\n", number(BASE_VDD), number(BASE_TEMP), b.references, VOLT_POINTS.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", "), TEMP_POINTS.iter().map(|t| number(*t)).collect::<Vec<_>>().join(" and "));
    let _ = writeln!(text, "| kind | k_volt (1/V) | k_temp (1/C) | least k_temp of one entry | at | most k_temp of one entry | at |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for (kind, spread) in b.temp_spread.iter().enumerate() {
        let _ = writeln!(text, "| {} | {:.5} | {:.6} | {:.6} | {} | {:.6} | {} |", spread.kind, b.factors.volt[kind], b.factors.temp[kind], spread.least, spread.least_at, spread.most, spread.most_at);
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "Error against the direct tables over every entry, in units of the bound (max(5%, 2 ps)):\n");
    let _ = writeln!(text, "| point | kind | linear worst | linear median | Ebcor worst | Ebcor median | flag |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for e in &b.errors {
        let _ = writeln!(text, "| {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {} |", e.point, e.kind, e.linear_worst, e.linear_median, e.ebcor_worst, e.ebcor_median, row_flag(run, &[e.temp]));
    }
    let _ = writeln!(text);
    text
}

fn percent(part: usize, whole: usize) -> String {
    if whole == 0 { "none".to_string() } else { format!("{:.1}%", 100.0 * part as f64 / whole as f64) }
}
