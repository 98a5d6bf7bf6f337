// Run context and entry simulation

use crate::deck::{Decks, Point, StepRule, Stimulus, arc_entry};
use crate::flow::{FlowFile, Target, load_flow, read_targets, split_targets};
use crate::kit::Kit;
use crate::liberty::{KitHeader, check_units, read_header};
use crate::model::{Model, check_basis, check_joint, model_file};
use crate::pool::{Job, Pool};
use crate::table::Entry;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Everything a stage needs: flow, kit, decks, pool and the run's name.
pub struct Run {
    pub flow: FlowFile,
    pub kit: Kit,
    pub header: KitHeader,
    pub decks: Decks,
    pub pool: Pool,
    pub root: PathBuf,
    pub out: PathBuf,
    pub run_id: String,
    pub digest: String,
    pub targets: Vec<Target>,
    pub other_process: Vec<Target>,
}

/// Commit of the work tree, marked when a tracked file differs from it.
pub fn commit() -> String {
    let git = |args: &[&str]| {
        std::process::Command::new("git")
            .args(args)
            .output()
            .ok()
            .filter(|o| o.status.success())
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
    };
    let Some(head) = git(&["rev-parse", "--short=12", "HEAD"]) else {
        return "uncommitted".to_string();
    };
    match git(&["status", "--porcelain", "--untracked-files=no"]) {
        Some(changes) if changes.is_empty() => head,
        Some(_) => format!("{head} with local changes"),
        None => format!("{head} with an unknown work tree"),
    }
}

impl Run {
    pub fn open(flow_path: &Path, jobs: usize, use_cache: bool) -> Result<Run> {
        let (flow, hash) = load_flow(flow_path)?;
        let kit = Kit::open(&flow.kit)?;
        let kit_liberty = std::fs::read_to_string(kit.liberty_path("typ_1p20V_25C")).context("reading the kit's Liberty")?;
        let header = read_header(&kit_liberty)?;
        check_units(&header)?;
        let digest = kit.digest()?;

        let mut subckts = BTreeMap::new();
        for cell in &flow.cells {
            subckts.insert(cell.clone(), kit.subckt(cell)?);
        }
        let root = flow_path.parent().and_then(|p| p.parent()).unwrap_or(Path::new("."));
        let decks = Decks::load(&root.join("decks"), digest.clone(), header.clone(), subckts, flow.step)?;
        let (targets, other_process) = split_targets(read_targets(&root.join(&flow.targets), &flow.point, &flow.verify)?, &flow)?;
        for target in &other_process {
            eprintln!("not predicted: {} is at process {}, and the flow trains only {}", target.name, target.point.process, flow.process);
        }
        for target in &targets {
            for vdd in &flow.training.vdd {
                for temp in &flow.training.temp {
                    if (vdd - target.point.vdd).abs() < 1e-9 && (temp - target.point.temp).abs() < 1e-9 {
                        bail!("training point {vdd} V, {temp} C is the target {} at {}", target.name, target.point.process);
                    }
                }
            }
        }

        for name in &flow.paths.points {
            if !targets.iter().any(|t| &t.name == name) {
                bail!("paths point {name} is no corner that the flow writes (a {} corner of {})", flow.processes().join(", "), flow.targets);
            }
        }

        let build = root.join("build");
        let out = build.join(&flow.name);
        std::fs::create_dir_all(&out)?;
        let pool = Pool::new(&build, &kit.spiceinit_path(), jobs, use_cache)?.with_groups(&root.join("decks"))?;
        let run_id = format!("{} flow {} commit {}", flow.name, hash, commit());
        eprintln!("run: {run_id}");
        eprintln!("kit digest: {digest}");
        Ok(Run { flow, kit, header, decks, pool, root: root.to_path_buf(), out, run_id, digest, targets, other_process })
    }

    /// Training points of the flow's own process.
    pub fn training_points(&self) -> Vec<Point> {
        self.training_points_at(&self.flow.process)
    }

    /// Training points of one process, supply by supply.
    pub fn training_points_at(&self, process: &str) -> Vec<Point> {
        let mut points = Vec::new();
        for vdd in &self.flow.training.vdd {
            for temp in &self.flow.training.temp {
                points.push(Point { process: process.to_string(), vdd: *vdd, temp: *temp });
            }
        }
        points
    }

    /// Lowest supply at the coldest temperature, and highest at the hottest, of the flow's own process.
    pub fn refinement_points(&self) -> Vec<Point> {
        self.extreme_points(&self.flow.process)
    }

    /// Lowest supply at the coldest temperature, and highest at the hottest, of one process.
    pub fn extreme_points(&self, process: &str) -> Vec<Point> {
        let t = &self.flow.training;
        vec![
            Point { process: process.to_string(), vdd: t.vdd[0], temp: t.temp[0] },
            Point { process: process.to_string(), vdd: *t.vdd.last().unwrap(), temp: *t.temp.last().unwrap() },
        ]
    }

    /// Every basis of the flow: the own one from model.json, then one for each joint process, each checked against its process.
    pub fn models(&self) -> Result<Vec<Model>> {
        let mut out = Vec::new();
        for process in self.flow.processes() {
            let file = model_file(&self.flow.process, &process);
            let model: Model = self.load(&file)?;
            check_basis(&model, &process).with_context(|| format!("basis file {}", self.out.join(&file).display()))?;
            if let Some(own) = out.first() {
                check_joint(own, &model).with_context(|| format!("basis file {}", self.out.join(&file).display()))?;
            }
            out.push(model);
        }
        Ok(out)
    }

    pub fn save<T: Serialize>(&self, name: &str, value: &T) -> Result<()> {
        let path = self.out.join(name);
        let temporary = path.with_extension("tmp");
        std::fs::write(&temporary, serde_json::to_string_pretty(value)?)?;
        std::fs::rename(&temporary, &path)?;
        Ok(())
    }

    pub fn load<T: for<'a> Deserialize<'a>>(&self, name: &str) -> Result<T> {
        let path = self.out.join(name);
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {} (run the stage that writes it first)", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))
    }
}

/// Simulates every (stimulus, slew, load) request at one point.
pub fn simulate(run: &Run, stage: &str, point: &Point, requests: &[(Stimulus, f64, f64)], step: StepRule) -> Result<Vec<Entry>> {
    let jobs: Vec<Job> = requests.iter().map(|(s, slew, load)| run.decks.arc_job_with(s, point, *slew, *load, step)).collect::<Result<_>>()?;
    let results = run.pool.run_all_ok(stage, &jobs)?;
    requests.iter().zip(results).map(|((s, _, _), m)| arc_entry(s, &m)).collect()
}

/// Simulates the requests of every stimulus of a cell in one batch and splits the values again.
pub fn simulate_each(run: &Run, stage: &str, point: &Point, lists: &[Vec<(Stimulus, f64, f64)>], step: StepRule) -> Result<Vec<Vec<Entry>>> {
    let all: Vec<(Stimulus, f64, f64)> = lists.iter().flatten().cloned().collect();
    let mut values = simulate(run, stage, point, &all, step)?.into_iter();
    Ok(lists.iter().map(|list| values.by_ref().take(list.len()).collect()).collect())
}
