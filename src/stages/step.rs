// Time-step study

use crate::deck::{Point, StepRule, Stimulus, number};
use crate::run::{Run, simulate};
use crate::score::greatest;
use crate::stages::cells::CellInfo;
use crate::table::Entry;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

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
