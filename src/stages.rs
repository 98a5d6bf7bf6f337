// Flow stages

use crate::cells::{TruthTable, default_table, largest, largest_each, lef_pins, timing_sense, truth_point};
use crate::deck::{Point, StepRule, Stimulus, arc_entry, capacitance, number};
use crate::flow::{Run, Target, basis_flags, check_point, extrapolated};
use crate::liberty::{LibArc, LibCell, LibPin, Library, lef_area, read_cell_grid, write_liberty};
use crate::lookup::bilinear;
use crate::pod;
use crate::pool::Job;
use crate::table::{Entry, Grid, KINDS, Table, error_in_bounds};
use crate::verify::{Baseline, CellFamily, HistogramPair, Part, Rebuilt, Scored, Worst, WrittenArc, written_arcs};
use anyhow::{Context, Result, bail};
use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

/// Share of the bound given to DEIM and to bilinear interpolation.
pub const SHARE: f64 = 0.4;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellInfo {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    pub area: f64,
    pub kit_grid: Grid,
    pub stimuli: Vec<Stimulus>,
}

// cell analysis

pub fn cells(run: &Run) -> Result<Vec<CellInfo>> {
    let lef = std::fs::read_to_string(run.kit.lef_path())?;
    let kit_liberty = std::fs::read_to_string(run.kit.liberty_path("typ_1p20V_25C"))?;
    let point = truth_point();
    let mut jobs = Vec::new();
    let mut pins = Vec::new();
    for cell in &run.flow.cells {
        let (inputs, outputs) = lef_pins(&lef, cell)?;
        if outputs.len() != 1 {
            bail!("{cell} has {} outputs; only single-output cells are characterised", outputs.len());
        }
        jobs.push(run.decks.truth_job(cell, &inputs, &outputs, &point)?);
        pins.push((inputs, outputs[0].clone()));
    }
    let results = run.pool.run_all_ok("truth tables", &jobs)?;

    let mut infos = Vec::new();
    for ((cell, (inputs, output)), measures) in run.flow.cells.iter().zip(pins).zip(results) {
        let truth = TruthTable::from_run(&inputs, &output, &measures, point.vdd)?;
        let stimuli = truth.stimuli(cell);
        if stimuli.is_empty() {
            bail!("{cell}: no input toggles the output");
        }
        let info = CellInfo {
            name: cell.clone(),
            function: truth.function(),
            area: lef_area(&lef, cell)?,
            kit_grid: read_cell_grid(&kit_liberty, cell)?,
            inputs,
            output,
            stimuli,
        };
        eprintln!("{cell}: {} = {}, {} stimuli, area {:.4} um2", info.output, info.function, info.stimuli.len(), info.area);
        infos.push(info);
    }
    run.save("cells.json", &infos)?;
    Ok(infos)
}

// simulation of entries

/// Simulates every (stimulus, slew, load) request at one point.
pub fn simulate(run: &Run, stage: &str, point: &Point, requests: &[(Stimulus, f64, f64)], step: StepRule) -> Result<Vec<Entry>> {
    let jobs: Vec<Job> = requests.iter().map(|(s, slew, load)| run.decks.arc_job_with(s, point, *slew, *load, step)).collect::<Result<_>>()?;
    let results = run.pool.run_all_ok(stage, &jobs)?;
    requests.iter().zip(results).map(|((s, _, _), m)| arc_entry(s, &m)).collect()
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

/// Worst of the four quantities in units of the bound.
pub fn entry_error(value: &Entry, reference: &Entry) -> f64 {
    greatest((0..4).map(|k| error_in_bounds(value.get(k), reference.get(k))))
}

/// Largest of a set of errors, NaN when any is NaN, so that a garbled value never reads as met.
pub fn greatest(values: impl IntoIterator<Item = f64>) -> f64 {
    values.into_iter().fold(0.0, |worst, value| if value.is_nan() || worst.is_nan() { f64::NAN } else { worst.max(value) })
}

pub fn mix(a: &Entry, b: &Entry, weight: f64) -> Entry {
    let f = |x: f64, y: f64| x + (y - x) * weight;
    Entry {
        cell_rise: f(a.cell_rise, b.cell_rise),
        cell_fall: f(a.cell_fall, b.cell_fall),
        rise_transition: f(a.rise_transition, b.rise_transition),
        fall_transition: f(a.fall_transition, b.fall_transition),
    }
}

// time-step study

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct StepStudy {
    pub rule: StepRule,
    pub rounds: Vec<StepRound>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct StepRound {
    pub rule: StepRule,
    pub entries: usize,
    pub worst_change_pct: f64,
    pub worst_at: String,
}

/// Change between two runs as a share of the larger of the value and 2 ps.
pub fn step_change_pct(coarse: &Entry, fine: &Entry) -> f64 {
    greatest((0..4).map(|k| (coarse.get(k) - fine.get(k)).abs() / fine.get(k).abs().max(0.002) * 100.0))
}

pub const STEP_LIMIT_PCT: f64 = 0.3;
pub const STEP_ROUNDS: usize = 3;

pub fn step_study(run: &Run, infos: &[CellInfo]) -> Result<StepStudy> {
    let mut requests = Vec::new();
    for info in infos {
        let grid = &info.kit_grid;
        for stimulus in &info.stimuli {
            for slew in &grid.slews {
                requests.push((stimulus.clone(), *slew, grid.loads[0]));
            }
            requests.push((stimulus.clone(), *grid.slews.last().unwrap(), *grid.loads.last().unwrap()));
            requests.push((stimulus.clone(), grid.slews[0], *grid.loads.last().unwrap()));
        }
    }
    let mut sets: Vec<(Point, Vec<(Stimulus, f64, f64)>)> = run.refinement_points().into_iter().map(|p| (p, requests.clone())).collect();

    // Add the named entries at their own points
    for check in &run.flow.step_check {
        let info = infos.iter().find(|i| i.name == check.cell).with_context(|| format!("time-step check names {}, which has no cell analysis", check.cell))?;
        let point = Point { process: run.flow.process.clone(), vdd: check.vdd, temp: check.temp };
        sets.push((point, info.stimuli.iter().map(|s| (s.clone(), check.slew, check.load)).collect()));
    }

    let mut rule = run.flow.step;
    let mut rounds = Vec::new();
    for round in 0..=STEP_ROUNDS {
        let mut worst = (0.0, String::new());
        for (point, requests) in &sets {
            let coarse = simulate(run, "time-step study", point, requests, rule)?;
            let fine = simulate(run, "time-step study (halved)", point, requests, rule.refined())?;
            for ((request, c), f) in requests.iter().zip(&coarse).zip(&fine) {
                let change = step_change_pct(c, f);
                if change.is_nan() || change > worst.0 {
                    worst = (change, format!("{} at {} slew {} load {}", request.0.label(), point.label(), number(request.1), number(request.2)));
                }
            }
        }
        eprintln!("time-step study: {} steps per edge, reltol {:e}: worst change {:.3}% at {}", rule.steps_per_edge, rule.reltol, worst.0, worst.1);
        let entries = sets.iter().map(|(_, r)| r.len()).sum();
        rounds.push(StepRound { rule, entries, worst_change_pct: worst.0, worst_at: worst.1 });
        if worst.0 < STEP_LIMIT_PCT {
            let study = StepStudy { rule, rounds };
            run.save("step.json", &study)?;
            return Ok(study);
        }
        if round == STEP_ROUNDS {
            break;
        }
        rule = rule.refined();
    }
    bail!("time-step study did not converge to {STEP_LIMIT_PCT}% after {STEP_ROUNDS} halvings")
}

// index grids

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct GridResult {
    pub cell: String,
    pub grid: Grid,
    pub rounds: usize,
    pub worst_centre: f64,
    pub worst_centre_at: String,
    pub within_budget: bool,
    pub accepted: bool,
}

/// Whether an interpolation error, in units of the bound, meets the share. NaN never does.
pub fn within_share(error: f64) -> bool {
    error <= SHARE
}

/// Intervals of an axis whose midpoint misses the share, worst first.
fn failing_intervals(errors: &[f64]) -> Vec<usize> {
    let mut failing: Vec<usize> = (0..errors.len()).filter(|i| !within_share(errors[*i])).collect();
    failing.sort_by(|a, b| errors[*b].total_cmp(&errors[*a]).then(a.cmp(b)));
    failing
}

/// Where a failing interval is split.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Split {
    Arithmetic,
    Geometric,
}

impl Split {
    /// Split point of an interval, the arithmetic mean where the lower end is not positive.
    pub fn point(self, low: f64, high: f64) -> f64 {
        match self {
            Split::Geometric if low > 0.0 => (low * high).sqrt(),
            _ => (low + high) / 2.0,
        }
    }
}

/// Load axes are split at the geometric mean and slew axes at the midpoint.
///
/// Under a slow input ramp the delay grows roughly with the square root of the load, so the
/// error of a load interval follows the ratio of its ends more than its width. Halving inv_2's
/// first load interval (1 fF to 46.8 fF) three times still left a midpoint error of 1.33 of the
/// bound, against 0.61 with geometric splits. No such case was found on the slew axis, where
/// midpoint splits did better on buf_8.
pub const SLEW_SPLIT: Split = Split::Arithmetic;
pub const LOAD_SPLIT: Split = Split::Geometric;

/// Splits the failing intervals, worst first, within the budget of points.
pub fn split_axis(axis: &[f64], errors: &[f64], budget: usize, split: Split) -> (Vec<f64>, bool) {
    assert_eq!(errors.len() + 1, axis.len(), "one midpoint error is needed for every interval");
    let failing = failing_intervals(errors);
    let room = budget.saturating_sub(axis.len());
    let chosen: BTreeSet<usize> = failing.iter().take(room).copied().collect();
    let mut out = Vec::new();
    for i in 0..axis.len() {
        out.push(axis[i]);
        if chosen.contains(&i) {
            out.push(split.point(axis[i], axis[i + 1]));
        }
    }
    (out, failing.len() <= room)
}

/// Grid entries of a stimulus, then its slew midpoints at every load, then its load midpoints at every slew.
pub fn midpoint_requests(stimulus: &Stimulus, grid: &Grid) -> Vec<(Stimulus, f64, f64)> {
    assert!(!grid.slews.is_empty() && !grid.loads.is_empty(), "a grid needs at least one slew and one load");
    let mut requests = full_requests(stimulus, grid);
    for i in 0..grid.slews.len() - 1 {
        for load in &grid.loads {
            requests.push((stimulus.clone(), (grid.slews[i] + grid.slews[i + 1]) / 2.0, *load));
        }
    }
    for slew in &grid.slews {
        for j in 0..grid.loads.len() - 1 {
            requests.push((stimulus.clone(), *slew, (grid.loads[j] + grid.loads[j + 1]) / 2.0));
        }
    }
    requests
}

/// Worst midpoint error of every slew interval over the loads, and of every load interval over
/// the slews, against linear interpolation along that axis, in units of the bound.
///
/// The values are in the order of `midpoint_requests`.
pub fn midpoint_errors(grid: &Grid, values: &[Entry]) -> Result<(Vec<f64>, Vec<f64>)> {
    let (ns, nl) = (grid.slews.len(), grid.loads.len());
    if ns == 0 || nl == 0 {
        bail!("a {ns}x{nl} grid has no entries to check");
    }
    let expected = ns * nl + (ns - 1) * nl + ns * (nl - 1);
    if values.len() != expected {
        bail!("{} midpoint values for a {ns}x{nl} grid, which needs {expected}", values.len());
    }
    let at = |i: usize, j: usize| &values[i * nl + j];
    let mut index = ns * nl;
    let mut slew_errors = vec![0.0f64; ns - 1];
    for (i, error) in slew_errors.iter_mut().enumerate() {
        for j in 0..nl {
            let linear = mix(at(i, j), at(i + 1, j), 0.5);
            *error = greatest([*error, entry_error(&linear, &values[index])]);
            index += 1;
        }
    }
    let mut load_errors = vec![0.0f64; nl - 1];
    for i in 0..ns {
        for (j, error) in load_errors.iter_mut().enumerate() {
            let linear = mix(at(i, j), at(i, j + 1), 0.5);
            *error = greatest([*error, entry_error(&linear, &values[index])]);
            index += 1;
        }
    }
    Ok((slew_errors, load_errors))
}

/// Values of every arc of a cell from the values of its stimuli, in the order of `written_arcs`.
///
/// A default arc takes `largest` over its members at every position, so its grid is checked where
/// its members' values cross.
pub fn arc_lists(stimuli: &[Stimulus], values: &[Vec<Entry>]) -> Result<Vec<(String, Vec<Entry>)>> {
    written_arcs(stimuli)
        .iter()
        .map(|arc| {
            let members: Vec<&[Entry]> = arc.members.iter().map(|m| values[*m].as_slice()).collect();
            Ok((arc_label(stimuli, arc), largest_each(&members).with_context(|| arc.key())?))
        })
        .collect()
}

/// Name of an arc in reports: its stimulus, or its key marked as a default.
pub fn arc_label(stimuli: &[Stimulus], arc: &WrittenArc) -> String {
    if arc.members.len() == 1 { stimuli[arc.members[0]].label() } else { format!("{} [default]", arc.key()) }
}

/// Simulates the requests of every stimulus of a cell in one batch and splits the values again.
fn simulate_each(run: &Run, stage: &str, point: &Point, lists: &[Vec<(Stimulus, f64, f64)>], step: StepRule) -> Result<Vec<Vec<Entry>>> {
    let all: Vec<(Stimulus, f64, f64)> = lists.iter().flatten().cloned().collect();
    let mut values = simulate(run, stage, point, &all, step)?.into_iter();
    Ok(lists.iter().map(|list| values.by_ref().take(list.len()).collect()).collect())
}

pub fn grids(run: &Run, infos: &[CellInfo], step: StepRule) -> Result<Vec<GridResult>> {
    let mut results = Vec::new();
    for info in infos {
        let mut grid = info.kit_grid.clone();
        let mut within_budget = true;
        let mut rounds = 0;
        for round in 1..=run.flow.grid.rounds {
            rounds = round;
            let mut slew_errors = vec![0.0f64; grid.slews.len() - 1];
            let mut load_errors = vec![0.0f64; grid.loads.len() - 1];
            for point in run.refinement_points() {
                let lists: Vec<_> = info.stimuli.iter().map(|s| midpoint_requests(s, &grid)).collect();
                let values = simulate_each(run, &format!("grid {} round {round}", info.name), &point, &lists, step)?;
                for (label, arc_values) in arc_lists(&info.stimuli, &values)? {
                    let (slews, loads) = midpoint_errors(&grid, &arc_values).with_context(|| label.clone())?;
                    for (worst, error) in slew_errors.iter_mut().zip(slews).chain(load_errors.iter_mut().zip(loads)) {
                        *worst = greatest([*worst, error]);
                    }
                }
            }
            let worst_slew = greatest(slew_errors.iter().copied());
            let worst_load = greatest(load_errors.iter().copied());
            eprintln!("grid {} round {round}: {}x{}, worst slew midpoint {:.2}, load midpoint {:.2} of the bound", info.name, grid.slews.len(), grid.loads.len(), worst_slew, worst_load);
            if worst_slew.is_nan() || worst_load.is_nan() {
                bail!("grid {}: a midpoint error is not a number", info.name);
            }
            if worst_slew <= SHARE && worst_load <= SHARE {
                break;
            }
            let (slews, slews_fit) = split_axis(&grid.slews, &slew_errors, run.flow.grid.budget, SLEW_SPLIT);
            let (loads, loads_fit) = split_axis(&grid.loads, &load_errors, run.flow.grid.budget, LOAD_SPLIT);
            within_budget = slews_fit && loads_fit;
            let unchanged = slews.len() == grid.slews.len() && loads.len() == grid.loads.len();
            grid = Grid { slews, loads };
            if unchanged {
                break;
            }
        }

        // cell-centre acceptance
        let mut worst = (0.0, String::new());
        for point in run.refinement_points() {
            let full: Vec<_> = info.stimuli.iter().map(|s| full_requests(s, &grid)).collect();
            let centre_lists: Vec<_> = info.stimuli.iter().map(|s| centre_requests(s, &grid)).collect();
            let tables = simulate_each(run, &format!("grid check {}", info.name), &point, &full, step)?;
            let centres = simulate_each(run, &format!("grid centres {}", info.name), &point, &centre_lists, step)?;
            let requests = &centre_lists[0];
            for ((label, arc_table), (_, arc_centres)) in arc_lists(&info.stimuli, &tables)?.into_iter().zip(arc_lists(&info.stimuli, &centres)?) {
                let table = tables_of(&grid, &arc_table);
                for (request, direct) in requests.iter().zip(&arc_centres) {
                    let error = entry_error(&lookup_entry(&table, request.1, request.2)?, direct);
                    if error.is_nan() || error > worst.0 {
                        worst = (error, format!("{label} at {} slew {} load {}", point.label(), number(request.1), number(request.2)));
                    }
                }
            }
        }
        let accepted = within_share(worst.0);
        eprintln!(
            "grid {}: {}x{} after {rounds} rounds, worst cell centre {:.2} of the bound at {}{}",
            info.name,
            grid.slews.len(),
            grid.loads.len(),
            worst.0,
            worst.1,
            if accepted { "" } else { " (misses the interpolation share)" }
        );
        results.push(GridResult { cell: info.name.clone(), grid, rounds, worst_centre: worst.0, worst_centre_at: worst.1, within_budget, accepted });
    }
    run.save("grids.json", &results)?;
    Ok(results)
}

/// Four tables of one stimulus on a grid.
pub fn tables_of(grid: &Grid, values: &[Entry]) -> Vec<Table> {
    assert_eq!(values.len(), grid.entries(), "one entry is needed for every grid point");
    let nl = grid.loads.len();
    (0..4)
        .map(|k| Table { grid: grid.clone(), values: (0..grid.slews.len()).map(|i| (0..nl).map(|j| values[i * nl + j].get(k)).collect()).collect() })
        .collect()
}

pub fn lookup_entry(tables: &[Table], slew: f64, load: f64) -> Result<Entry> {
    Ok(Entry {
        cell_rise: bilinear(&tables[0], slew, load)?,
        cell_fall: bilinear(&tables[1], slew, load)?,
        rise_transition: bilinear(&tables[2], slew, load)?,
        fall_transition: bilinear(&tables[3], slew, load)?,
    })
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

// training, POD and DEIM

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
                let f = crate::verify::cell_family(&info.name, kind, cell_rows.clone(), &x, &family.tolerances, &interior, run.flow.model.max_order, SHARE)?;
                eprintln!("per-cell {} {}: k = {}, amplification {:.2}, leave-one-out worst {:.3} of the bound", f.cell, f.kind, f.k, f.amplification, f.worst_by_k[f.k - 1]);
                cell_families.push(f);
            }
        }
    }
    let model = Model { run: run.run_id.clone(), digest: run.digest.clone(), step, stimuli, grids, rows, training, reference, interior, families, cell_families };
    run.save("model.json", &model)?;
    Ok(model)
}

// prediction

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Prediction {
    pub target: Target,
    pub entries: Vec<Entry>,
    pub simulated: Vec<usize>,
    pub capacitances: BTreeMap<String, (f64, f64)>,
    pub runs: usize,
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

pub fn predict(run: &Run, model: &Model, infos: &[CellInfo], target: &Target) -> Result<Prediction> {
    check_point(&target.point).with_context(|| format!("target {}", target.name))?;
    if extrapolated(target.point.temp) {
        eprintln!("warning: {} at {} C is outside -40 C to 125 C, the models' validated range (model extrapolation)", target.name, target.point.temp);
    }
    for flag in basis_flags(&model.training, &target.point) {
        eprintln!("warning: {}: {flag}, so no unseen-point proof holds there", target.name);
    }
    let runs_before = run.pool.runs.load(std::sync::atomic::Ordering::Relaxed) + run.pool.hits.load(std::sync::atomic::Ordering::Relaxed);
    let rows = deim_rows(model);
    let picked: Vec<Row> = rows.iter().map(|r| model.rows[*r].clone()).collect();
    let requests = requests_of(&picked, &model.stimuli, &model.grids);
    let values = simulate(run, &format!("predict {}", target.name), &target.point, &requests, model.step)?;
    let measured: BTreeMap<usize, Entry> = rows.iter().copied().zip(values).collect();
    let entries = rebuild(model, &measured)?;

    let mut jobs = Vec::new();
    let mut names = Vec::new();
    for info in infos {
        for pin in &info.inputs {
            let stimulus = info.stimuli.iter().find(|s| &s.related == pin).with_context(|| format!("{} pin {pin} toggles nothing", info.name))?;
            jobs.push(run.decks.capacitance_job(stimulus, &target.point, run.flow.capacitance.slew, run.flow.capacitance.load)?);
            names.push(format!("{}/{pin}", info.name));
        }
    }
    let results = run.pool.run_all_ok(&format!("capacitance {}", target.name), &jobs)?;
    let mut capacitances = BTreeMap::new();
    for (name, measures) in names.into_iter().zip(results) {
        capacitances.insert(name, capacitance(&measures, target.point.vdd)?);
    }
    let runs = run.pool.runs.load(std::sync::atomic::Ordering::Relaxed) + run.pool.hits.load(std::sync::atomic::Ordering::Relaxed) - runs_before;
    eprintln!("{}: {} arc decks and {} capacitance decks", target.name, requests.len(), jobs.len());
    let prediction = Prediction { target: target.clone(), entries, simulated: rows, capacitances, runs };
    run.save(&format!("predict_{}.json", target.name), &prediction)?;
    Ok(prediction)
}

pub use crate::verify::when_of;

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

/// Writes the Liberty file of one prediction, leaving out the arcs named by key.
pub fn liberty(run: &Run, model: &Model, infos: &[CellInfo], prediction: &Prediction, omitted: &[String]) -> Result<String> {
    let target = &prediction.target;
    let mut comment = vec![
        format!("Written by ebcor {} (DEIM prediction from the project's own ngspice runs)", env!("CARGO_PKG_VERSION")),
        format!("Run: {}", run.run_id),
        format!("Kit digest: {}", run.digest),
        format!("Point: {} V, {} C, process {}", number(target.point.vdd), number(target.point.temp), target.point.process),
    ];
    if extrapolated(target.point.temp) {
        comment.push(format!("Model extrapolation: {} C lies outside the models' validated range of -40 C to 125 C", number(target.point.temp)));
    }
    for flag in basis_flags(&model.training, &target.point) {
        comment.push(format!("Basis extrapolation: {flag}. No unseen-point proof holds at this point"));
    }
    let mut cells = Vec::new();
    for info in infos {
        if omitted.contains(&info.name) {
            continue;
        }
        let mut pins = Vec::new();
        for pin in &info.inputs {
            let (rise, fall) = prediction.capacitances[&format!("{}/{pin}", info.name)];
            pins.push(LibPin { name: pin.clone(), direction: "input".into(), function: None, rise_capacitance: Some(rise), fall_capacitance: Some(fall), arcs: Vec::new() });
        }
        let mut arcs = Vec::new();
        for arc in written_arcs(&model.stimuli).iter().filter(|a| a.cell == info.name) {
            if omitted.contains(&arc.key()) {
                eprintln!("{}: left out of {}", arc.key(), target.name);
                continue;
            }
            let stimuli: Vec<&Stimulus> = arc.members.iter().map(|m| &model.stimuli[*m]).collect();
            let values = arc_values(model, arc, &prediction.entries)?;
            arcs.push(LibArc {
                related_pin: arc.pin.clone(),
                timing_sense: timing_sense(&stimuli).into(),
                when: arc.when.clone(),
                sdf_cond: arc.sdf_cond.clone(),
                tables: tables_of(&model.grids[arc.members[0]], &values),
            });
        }
        // Keep pin order: arcs of each input in the order of the cell's inputs
        arcs.sort_by_key(|a| info.inputs.iter().position(|p| *p == a.related_pin));
        pins.push(LibPin { name: info.output.clone(), direction: "output".into(), function: Some(info.function.clone()), rise_capacitance: None, fall_capacitance: None, arcs });
        cells.push(LibCell { name: info.name.clone(), area: info.area, pins });
    }
    let library = Library {
        name: format!("ebcor_{}", target.name),
        comment,
        header: run.header.clone(),
        process: 1.0,
        voltage: target.point.vdd,
        temperature: target.point.temp,
        cells,
    };
    let text = write_liberty(&library)?;
    let path = run.out.join(format!("ebcor_{}.lib", target.name));
    std::fs::write(&path, &text)?;
    eprintln!("wrote {}", path.display());
    Ok(text)
}

// verification

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Verification {
    pub target: String,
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
        let tables = tables_of(grid, &written);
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
fn baseline(name: &str, model: &Model, cells: &[String], arcs: &[WrittenArc], rebuilt: &Rebuilt, direct: &[Entry], centres: &[Centres]) -> Result<(Baseline, Vec<Scored>)> {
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
        cells: crate::verify::cell_worst(cells, arcs, &on, &off),
        singular: rebuilt.singular.clone(),
        arcs: crate::verify::arc_worst(arcs, &on, &off),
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
                basis: crate::verify::matrix(&f.basis),
                tolerances: f.tolerances.clone(),
                indices: crate::verify::uniform_indices(model.rows.len(), f.k)?,
            })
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
                basis: crate::verify::matrix(&f.basis),
                tolerances: f.rows.iter().map(|r| model.families[kind].tolerances[*r]).collect(),
                indices: f.indices.clone(),
            })
        })
        .collect()
}

pub fn verify(run: &Run, model: &Model, prediction: &Prediction) -> Result<Verification> {
    let target = &prediction.target;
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
    let (worst_on, on_at) = crate::verify::worst_scored(&on);
    let (worst_off, off_at) = crate::verify::worst_scored(&off);
    eprintln!("{}: worst unseen entry {:.3} of the bound at {}", target.name, worst_on, on_at);
    eprintln!("{}: worst cell centre {:.3} of the bound at {}", target.name, worst_off, off_at);

    // Uniform subsample on the same basis, scored with DEIM over the entries that neither simulated
    let uniform = crate::verify::rebuild_parts(&uniform_parts(model)?, &direct)?;
    let (uniform_summary, uniform_on) = baseline("uniform", model, &cells, &arcs, &uniform, &direct, &centres)?;
    let common = |s: &&Scored| unseen_by_both(&s.rows, &simulated, &uniform.simulated);
    let deim_common: Vec<Scored> = on.iter().filter(common).cloned().collect();
    let uniform_common: Vec<Scored> = uniform_on.iter().filter(common).cloned().collect();
    let histograms = crate::verify::histogram_pairs(&cells, &arcs, &deim_common, &uniform_common)?;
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
        let rebuilt = crate::verify::rebuild_parts(&cell_parts(model)?, &direct)?;
        let (summary, _) = baseline("per-cell", model, &cells, &arcs, &rebuilt, &direct, &centres)?;
        eprintln!("{}: per-cell families with {} rows, worst {:.3} on the grid and {:.3} off it", target.name, summary.runs, summary.worst_on_grid, summary.worst_off_grid);
        Some(summary)
    };

    let verification = Verification {
        target: target.name.clone(),
        unseen: stimulus_entries(&on),
        worst_on_grid: worst_on,
        worst_on_grid_at: on_at,
        centres: all_centres.len(),
        worst_off_grid: worst_off,
        worst_off_grid_at: off_at,
        full_point_runs: requests.len(),
        prediction_runs: simulated.len(),
        arcs: crate::verify::arc_worst(&arcs, &on, &off),
        compared: deim_common.len() / 4,
        histograms,
        uniform: Some(uniform_summary),
        per_cell,
    };
    run.save(&format!("verify_{}.json", target.name), &verification)?;
    Ok(verification)
}

// report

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
pub fn report(run: &Run, model: &Model, grids: &[GridResult], step: &StepStudy, predictions: &[Prediction], verifications: &[Verification], missed: &[Miss], sections: &str, seconds: f64) -> Result<String> {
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
    writeln!(text, "## Families")?;
    writeln!(text)?;
    writeln!(text, "{} training points, {} entries for each family.", model.training.len(), model.rows.len())?;
    writeln!(text)?;
    writeln!(text, "| family | k | energy kept | amplification | leave-one-out worst (bound) | share met |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for f in &model.families {
        writeln!(text, "| {} | {} | {:.8} | {:.2} | {:.3} | {} |", f.kind, f.k, f.energy, f.amplification, f.worst_by_k[f.k - 1], f.met)?;
    }
    writeln!(text)?;
    writeln!(text, "## Predictions")?;
    writeln!(text)?;
    writeln!(text, "| target | V | C | arc and capacitance decks | extrapolation |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    for p in predictions {
        let flag = extrapolation_flag(&model.training, &p.target.point);
        writeln!(text, "| {} | {} | {} | {} | {} |", p.target.name, number(p.target.point.vdd), number(p.target.point.temp), p.runs, flag)?;
    }
    writeln!(text)?;
    writeln!(text, "## Unseen points")?;
    writeln!(text)?;
    writeln!(text, "| target | unseen entries | worst on grid (bound) | at | cell centres | worst off grid (bound) | at | decks for a full point |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for v in verifications {
        writeln!(text, "| {} | {} | {:.3} | {} | {} | {:.3} | {} | {} |", v.target, v.unseen, v.worst_on_grid, v.worst_on_grid_at, v.centres, v.worst_off_grid, v.worst_off_grid_at, v.full_point_runs)?;
    }
    writeln!(text)?;
    writeln!(text, "## Written arcs")?;
    writeln!(text)?;
    writeln!(text, "Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the largest value over its side states in the direct runs, delay and transition each on its own.")?;
    writeln!(text)?;
    writeln!(text, "| arc | worst on grid | at | worst off grid | at | written |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    let omitted = omitted_arcs(&run.flow.name, missed);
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
        let kept = crate::verify::worst_kept(&v.arcs, &omitted);
        writeln!(text, "| {} | {} | {:.3} | {} | {:.3} | {} |", v.target, kept.name, kept.on_grid, kept.on_grid_at, kept.off_grid, kept.off_grid_at)?;
    }
    writeln!(text)?;
    text += &comparison_text(model, verifications, &omitted)?;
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
    writeln!(
        text,
        "Decks: {} run, {} from the cache, {} failed. The flow took {:.0} s with {} ngspice workers.",
        run.pool.runs.load(std::sync::atomic::Ordering::Relaxed),
        run.pool.hits.load(std::sync::atomic::Ordering::Relaxed),
        run.pool.failures.load(std::sync::atomic::Ordering::Relaxed),
        seconds,
        run.pool.jobs
    )?;
    std::fs::write(run.out.join("report.md"), &text)?;
    Ok(text)
}

/// DEIM against the uniform subsample and the per-cell families, with the histograms summed over the verified points.
pub fn comparison_text(model: &Model, verifications: &[Verification], omitted: &[String]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "## DEIM against a uniform subsample")?;
    writeln!(text)?;
    writeln!(text, "The uniform subsample places each family's k rows at the centres of k equal blocks of the row order and rebuilds with the same basis, from the direct values at those rows. Both are scored against the direct tables, in units of the bound, over the arcs that the libraries hold ({} left out).", omitted.len())?;
    writeln!(text)?;
    writeln!(text, "| target | DEIM rows | DEIM worst on grid | DEIM worst off grid | uniform rows | uniform worst on grid | at | uniform worst off grid | singular |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    for v in verifications {
        let u = v.uniform.as_ref().context("verification has no uniform subsample")?;
        let singular = if u.singular.is_empty() { "none".to_string() } else { u.singular.join("; ") };
        let (d, w) = (crate::verify::worst_kept(&v.arcs, omitted), crate::verify::worst_kept(&u.arcs, omitted));
        writeln!(text, "| {} | {} | {:.3} | {:.3} | {} | {:.3} | {} | {:.3} | {singular} |", v.target, v.prediction_runs, d.on_grid, d.off_grid, u.runs, w.on_grid, w.on_grid_at, w.off_grid)?;
    }
    writeln!(text)?;
    let mut sum = Vec::new();
    for v in verifications {
        crate::verify::add_pairs(&mut sum, &v.histograms)?;
    }
    let compared: usize = verifications.iter().map(|v| v.compared).sum();
    writeln!(text, "### Histograms")?;
    writeln!(text)?;
    writeln!(text, "Unseen-entry errors on the grid, in units of the bound, summed over {} verified point(s). Both selections are counted over the same {compared} entries, those that neither simulated, each entry once for every kind. Bins are closed at their upper edge.", verifications.len())?;
    writeln!(text)?;
    text += &crate::verify::histogram_table(&sum);
    writeln!(text)?;
    if !model.cell_families.is_empty() {
        writeln!(text, "## Per-cell families")?;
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
            let (d, p) = (crate::verify::worst_kept(&v.arcs, omitted), crate::verify::worst_kept(&c.arcs, omitted));
            writeln!(text, "| {} | {} | {:.3} | {:.3} | {} | {:.3} | {} | {:.3} | {} |", v.target, v.prediction_runs, d.on_grid, d.off_grid, c.runs, p.on_grid, p.on_grid_at, p.off_grid, p.off_grid_at)?;
        }
        writeln!(text)?;
    }
    Ok(text)
}

// unmet shares

/// A grid or family that misses its share, with its figure in units of the bound.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub key: String,
    pub figure: f64,
    pub reason: String,
}

/// Key prefixes of the rows that a flow owns. Each such row must stand for a miss of the run and quote its figure.
pub fn own_keys(flow: &str, cells: &[String]) -> Vec<String> {
    let mut keys: Vec<String> = ["grid", "family", "arc", "adder", "sdf"].iter().map(|kind| format!("ebcor:{flow}:{kind}:")).collect();
    keys.extend(cells.iter().map(|cell| format!("{flow}:liberty:{cell}/")));
    keys
}

/// Grids and families that miss their share of the bound, and arcs that miss the bound at a verified point.
pub fn misses(flow: &str, grids: &[GridResult], model: &Model, verifications: &[Verification]) -> Vec<Miss> {
    let mut out = Vec::new();
    for g in grids.iter().filter(|g| !g.accepted) {
        out.push(Miss {
            key: format!("ebcor:{flow}:grid:{}", g.cell),
            figure: g.worst_centre,
            reason: format!(
                "bilinear interpolation at the cell centres reaches {:.3} of the bound (share {SHARE:.2}) at {} with a {}x{} grid",
                g.worst_centre,
                g.worst_centre_at,
                g.grid.slews.len(),
                g.grid.loads.len()
            ),
        });
    }
    for f in model.families.iter().filter(|f| !f.met) {
        let figure = f.worst_by_k[f.k - 1];
        out.push(Miss {
            key: format!("ebcor:{flow}:family:{}", f.kind),
            figure,
            reason: format!("leave-one-out error {figure:.3} of the bound (share {SHARE:.2}) at k = {}", f.k),
        });
    }

    for (name, figure, at) in missed_arcs(verifications) {
        out.push(Miss {
            key: format!("ebcor:{flow}:arc:{name}"),
            figure,
            reason: format!("left out of every library of the run: unseen-point error {figure:.3} of the bound at {at}"),
        });
    }
    out
}

/// Arcs past the bound at any verified point, each with its worst figure and where it was measured.
/// Such an arc is left out of every library of the run.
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

/// Keys of the arcs that a run leaves out.
pub fn omitted_arcs(flow: &str, missed: &[Miss]) -> Vec<String> {
    let prefix = format!("ebcor:{flow}:arc:");
    missed.iter().filter_map(|m| m.key.strip_prefix(&prefix).map(str::to_string)).collect()
}

/// Cells whose every written arc is left out, in the order of the stimuli.
pub fn omitted_cells(stimuli: &[Stimulus], omitted: &[String]) -> Vec<String> {
    let arcs = written_arcs(stimuli);
    let mut out: Vec<String> = Vec::new();
    for arc in &arcs {
        if !out.contains(&arc.cell) && arcs.iter().filter(|a| a.cell == arc.cell).all(|a| omitted.contains(&a.key())) {
            out.push(arc.cell.clone());
        }
    }
    out
}

/// A miss at every written corner for each cell that the run leaves out, quoting its worst arc figure.
pub fn cell_misses(flow: &str, stimuli: &[Stimulus], targets: &[Target], missed: &[Miss]) -> Vec<Miss> {
    let omitted = omitted_arcs(flow, missed);
    let mut out = Vec::new();
    for cell in omitted_cells(stimuli, &omitted) {
        let prefix = format!("ebcor:{flow}:arc:{cell}/");
        let (figure, at) = worst_of(&missed.iter().filter(|m| m.key.starts_with(&prefix)).map(|m| (m.figure, m.key[prefix.len()..].to_string())).collect::<Vec<_>>());
        for target in targets {
            out.push(Miss {
                key: format!("{flow}:liberty:{cell}/{}/present", target.name),
                figure,
                reason: format!("left out of the library: every arc of the cell misses the bound, the worst by {figure:.3} of the bound ({cell}/{at})"),
            });
        }
    }
    out
}

/// Faults of the corner rows of a pending list: a corner of another process needs a row that
/// says that no training at its process exists, and a corner that the run writes has no row.
pub fn corner_faults(flow: &str, written: &[Target], other: &[Target], pending: &str) -> Vec<String> {
    let rows = pending_rows(pending);
    let key = |t: &Target| format!("{flow}:liberty:{}/present", t.name);
    let mut faults = Vec::new();
    for target in other {
        let needed = format!("no {} training", target.point.process);
        match rows.iter().find(|(k, _)| *k == key(target)) {
            None => faults.push(format!("{} is not listed, and no {} training exists", key(target), target.point.process)),
            Some((_, reason)) if !reason.contains(&needed) => faults.push(format!("{} does not say \"{needed}\"", key(target))),
            Some(_) => {}
        }
    }
    for target in written {
        if rows.iter().any(|(k, _)| *k == key(target)) {
            faults.push(format!("{} stands for a corner that this run writes", key(target)));
        }
    }
    faults
}

/// Rows of a pending list as (key, reason), comments and blank lines left out.
pub fn pending_rows(text: &str) -> Vec<(&str, &str)> {
    text.lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .map(|line| line.split_once(char::is_whitespace).map_or((line, ""), |(key, reason)| (key, reason.trim())))
        .collect()
}

/// Faults of a pending list against the misses of one run: a miss with no row, a row that
/// does not quote its figure to three decimals, and an own row that stands for no miss.
pub fn pending_faults(misses: &[Miss], pending: &str, own: &[String]) -> Vec<String> {
    let rows = pending_rows(pending);
    let mut faults = Vec::new();
    for miss in misses {
        // Take a miss with no figure, such as an adder that was not mapped, by its key alone
        if miss.figure.is_nan() {
            if !rows.iter().any(|(key, _)| *key == miss.key) {
                faults.push(format!("{} is not listed", miss.key));
            }
            continue;
        }
        let figure = format!("{:.3}", miss.figure);
        let quoted = |reason: &str| reason.split(|c: char| c.is_whitespace() || "(),;".contains(c)).any(|word| word == figure);
        match rows.iter().find(|(key, _)| *key == miss.key) {
            None => faults.push(format!("{} is not listed", miss.key)),
            Some((_, reason)) if !quoted(reason) => faults.push(format!("{} does not quote its figure {figure}", miss.key)),
            Some(_) => {}
        }
    }
    for (key, _) in &rows {
        if own.iter().any(|prefix| key.starts_with(prefix.as_str())) && !misses.iter().any(|miss| miss.key == *key) {
            faults.push(format!("{key} stands for no miss of this run"));
        }
    }
    faults
}

/// Writes the share misses beside the report and fails when signoff/pending is out of step with them.
pub fn check_misses(run: &Run, found: &[Miss]) -> Result<()> {
    let text: String = found.iter().map(|miss| format!("{}  {}\n", miss.key, miss.reason)).collect();
    std::fs::write(run.out.join("misses.txt"), &text)?;
    for miss in found {
        eprintln!("share missed: {}  {}", miss.key, miss.reason);
    }
    let mut faults = listed_faults(run, found, &own_keys(&run.flow.name, &run.flow.cells))?;
    faults.extend(corner_faults(&run.flow.name, &run.targets, &run.other_process, &read_pending(run)?));
    if !faults.is_empty() {
        bail!("signoff/pending is out of step with this run:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

fn read_pending(run: &Run) -> Result<String> {
    let path = run.root.join("signoff/pending");
    std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))
}

/// Faults of the project's signoff/pending against the misses of a run, over the rows with the own key prefixes.
pub fn listed_faults(run: &Run, found: &[Miss], own: &[String]) -> Result<Vec<String>> {
    Ok(pending_faults(found, &read_pending(run)?, own))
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
