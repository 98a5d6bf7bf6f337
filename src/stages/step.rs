// Time-step study

use crate::deck::{Point, StepRule, Stimulus, number};
use crate::model::Model;
use crate::run::{Run, simulate};
use crate::score::greatest;
use crate::stages::cells::CellInfo;
use crate::table::Entry;
use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

/// Time-step rule of the flow's own process with its rounds, and the rule of each joint process.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct StepStudy {
    pub rule: StepRule,
    pub rounds: Vec<StepRound>,
    #[serde(default)]
    pub joint: Vec<ProcessStep>,
}

/// The study of one joint process, at its own extreme training points.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ProcessStep {
    pub process: String,
    pub rule: StepRule,
    pub rounds: Vec<StepRound>,
}

impl StepStudy {
    /// Rule of a process: the own rule, or the one that its own study settled on.
    pub fn rule_at(&self, own: &str, process: &str) -> Result<StepRule> {
        if process == own {
            return Ok(self.rule);
        }
        self.joint.iter().find(|p| p.process == process).map(|p| p.rule).with_context(|| format!("the time-step study has no rule for process {process} (run ebcor step again)"))
    }
}

/// Checks that every basis was trained at the rule that the study settled on for its process.
pub fn check_rules(study: &StepStudy, own: &str, models: &[Model]) -> Result<()> {
    for model in models {
        let rule = study.rule_at(own, &model.process)?;
        ensure!(model.step == rule, "basis for {} was trained at {} steps per edge and reltol {:e}, but the time-step study settled on {} and {:e} (run ebcor train again)", model.process, model.step.steps_per_edge, model.step.reltol, rule.steps_per_edge, rule.reltol);
    }
    Ok(())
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

/// Studies the flow's own process and then each joint process, each at its own extreme training points.
/// The named entries of the flow file join the own process's study.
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
    let (rule, rounds) = converge(run, &sets)?;

    // Each joint process settles its own rule, so that the own decks keep theirs
    let mut joint = Vec::new();
    for process in &run.flow.training.joint {
        let sets: Vec<(Point, Vec<(Stimulus, f64, f64)>)> = run.extreme_points(process).into_iter().map(|p| (p, requests.clone())).collect();
        let (rule, rounds) = converge(run, &sets).with_context(|| format!("time-step study at {process}"))?;
        joint.push(ProcessStep { process: process.clone(), rule, rounds });
    }
    let study = StepStudy { rule, rounds, joint };
    run.save("step.json", &study)?;
    Ok(study)
}

/// Whether the worst change of a round is below the limit, so that its rule stands. NaN never is.
pub fn settled(worst_change_pct: f64) -> bool {
    worst_change_pct < STEP_LIMIT_PCT
}

/// Halves the maximum step and reltol from the flow's rule until every entry of the sets moves by less than the limit.
fn converge(run: &Run, sets: &[(Point, Vec<(Stimulus, f64, f64)>)]) -> Result<(StepRule, Vec<StepRound>)> {
    let mut rule = run.flow.step;
    let mut rounds = Vec::new();
    for round in 0..=STEP_ROUNDS {
        let mut worst = (0.0, String::new());
        for (point, requests) in sets {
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
        if settled(worst.0) {
            return Ok((rule, rounds));
        }
        if round == STEP_ROUNDS {
            break;
        }
        rule = rule.refined();
    }
    bail!("time-step study did not converge to {STEP_LIMIT_PCT}% after {STEP_ROUNDS} halvings")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rule(steps: f64) -> StepRule {
        StepRule { steps_per_edge: steps, reltol: 1e-4 * 40.0 / steps, trtol: 0.005 }
    }

    #[test]
    fn each_process_takes_its_own_rule() {
        let study = StepStudy {
            rule: rule(80.0),
            rounds: Vec::new(),
            joint: vec![ProcessStep { process: "ss".into(), rule: rule(160.0), rounds: Vec::new() }, ProcessStep { process: "ff".into(), rule: rule(320.0), rounds: Vec::new() }],
        };
        assert_eq!(study.rule_at("tt", "tt").unwrap().steps_per_edge, 80.0);
        assert_eq!(study.rule_at("tt", "ss").unwrap().steps_per_edge, 160.0);
        assert_eq!(study.rule_at("tt", "ff").unwrap().steps_per_edge, 320.0);

        // A process that the study left out fails with its name
        let error = study.rule_at("tt", "fs").unwrap_err().to_string();
        assert!(error.contains("no rule for process fs"), "{error}");

        // A study written before joint processes existed reads as one with none
        let old: StepStudy = serde_json::from_str(r#"{"rule":{"steps_per_edge":80.0,"reltol":5e-5,"trtol":0.005},"rounds":[]}"#).unwrap();
        assert!(old.joint.is_empty() && old.rule_at("tt", "ss").is_err());
    }

    #[test]
    fn a_round_settles_only_below_the_limit() {
        eprintln!("settled: 0.2999 % settles, 0.3 % exactly and 0.3001 % do not, and NaN never does");
        assert!(settled(0.2999));
        assert!(!settled(0.3));
        assert!(!settled(0.3001));
        assert!(!settled(f64::NAN));
    }
}
