// Index grid refinement

use crate::deck::{Point, StepRule, Stimulus, number};
use crate::logic::{arc_label, largest_each, written_arcs};
use crate::lookup::lookup_entry;
use crate::model::{centre_requests, full_requests};
use crate::run::{Run, simulate_each};
use crate::score::{entry_error, greatest};
use crate::stages::cells::CellInfo;
use crate::table::{Entry, Grid, SHARE, mix, tables_of};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;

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

        let worst = centre_acceptance(run, info, &grid, &run.refinement_points(), step)?;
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

/// Worst error of bilinear interpolation at the centre of every grid cell of every arc of a cell,
/// against direct runs at the given points, in units of the bound, with where it lies.
pub fn centre_acceptance(run: &Run, info: &CellInfo, grid: &Grid, points: &[Point], step: StepRule) -> Result<(f64, String)> {
    let mut worst = (0.0, String::new());
    for point in points {
        let full: Vec<_> = info.stimuli.iter().map(|s| full_requests(s, grid)).collect();
        let centre_lists: Vec<_> = info.stimuli.iter().map(|s| centre_requests(s, grid)).collect();
        let tables = simulate_each(run, &format!("grid check {} at {}", info.name, point.label()), point, &full, step)?;
        let centres = simulate_each(run, &format!("grid centres {} at {}", info.name, point.label()), point, &centre_lists, step)?;
        let requests = &centre_lists[0];
        for ((label, arc_table), (_, arc_centres)) in arc_lists(&info.stimuli, &tables)?.into_iter().zip(arc_lists(&info.stimuli, &centres)?) {
            let table = tables_of(grid, &arc_table);
            for (request, direct) in requests.iter().zip(&arc_centres) {
                let error = entry_error(&lookup_entry(&table, request.1, request.2)?, direct);
                if error.is_nan() || error > worst.0 {
                    worst = (error, format!("{label} at {} slew {} load {}", point.label(), number(request.1), number(request.2)));
                }
            }
        }
    }
    Ok(worst)
}

/// The cell-centre acceptance of the fixed grids at the extreme training points of a joint process.
/// The grids were refined at the flow's own process, so a cell that misses here keeps its grid and is listed.
pub fn process_acceptance(run: &Run, infos: &[CellInfo], grids: &[GridResult], process: &str, step: StepRule) -> Result<Vec<GridResult>> {
    let mut out = Vec::new();
    for info in infos {
        let own = grids.iter().find(|g| g.cell == info.name).with_context(|| format!("cell {} has no grid", info.name))?;
        let worst = centre_acceptance(run, info, &own.grid, &run.extreme_points(process), step)?;
        let accepted = within_share(worst.0);
        eprintln!("grid {} at {process}: worst cell centre {:.2} of the bound at {}{}", info.name, worst.0, worst.1, if accepted { "" } else { " (misses the interpolation share)" });
        out.push(GridResult { cell: info.name.clone(), grid: own.grid.clone(), rounds: 0, worst_centre: worst.0, worst_centre_at: worst.1, within_budget: own.within_budget, accepted });
    }
    run.save(&format!("grids_{process}.json"), &out)?;
    Ok(out)
}
