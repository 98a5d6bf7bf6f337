// Ebcor command line

use anyhow::Result;
use clap::{Parser, Subcommand};
use ebcor::model::select;
use ebcor::run::Run;
use ebcor::stages::cells::CellInfo;
use ebcor::stages::step::StepStudy;
use ebcor::stages::{cells, grid, inversion, paths, predict, step, train, verify};
use ebcor::report;
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "ebcor", about = "Extreme-bias correlator for sg13g2_stdcell timing")]
struct Cli {
    #[command(subcommand)]
    command: Command,
    /// Number of ngspice workers
    #[arg(long, global = true)]
    jobs: Option<usize>,
    /// Run every deck again instead of reading the cache
    #[arg(long, global = true)]
    no_cache: bool,
}

#[derive(Subcommand)]
enum Command {
    /// Every stage in order, with the unseen-point gate
    Flow { #[arg(default_value = "flows/sample.toml")] flow: PathBuf },
    /// Truth tables, functions, arcs and side states
    Cells { #[arg(default_value = "flows/sample.toml")] flow: PathBuf },
    /// Time-step convergence study
    Step { #[arg(default_value = "flows/sample.toml")] flow: PathBuf },
    /// Index grid refinement
    Grid { #[arg(default_value = "flows/sample.toml")] flow: PathBuf },
    /// Snapshots, POD basis and DEIM indices
    Train { #[arg(default_value = "flows/sample.toml")] flow: PathBuf },
    /// DEIM runs and Liberty at one point
    Predict {
        #[arg(default_value = "flows/sample.toml")]
        flow: PathBuf,
        #[arg(long)]
        vdd: f64,
        #[arg(long)]
        temp: f64,
        /// Process corner of the point (default: the flow's own)
        #[arg(long)]
        process: Option<String>,
        #[arg(long)]
        name: Option<String>,
    },
    /// Chains and the adder timed by OpenSTA and ngspice on the written libraries, with the path gate
    Paths { #[arg(default_value = "flows/sample.toml")] flow: PathBuf },
    /// Direct tables at the verification points and the unseen-point gate
    Verify { #[arg(default_value = "flows/sample.toml")] flow: PathBuf },
    /// Inversion supplies by DEIM sweep and direct brackets, worst corners and the linear-scaling baseline
    Inversion { #[arg(default_value = "flows/sample.toml")] flow: PathBuf },
}

/// Every basis of the run, each checked against the time-step rule of its process.
fn bases(run: &Run) -> Result<Vec<ebcor::model::Model>> {
    let models = run.models()?;
    step::check_rules(&run.load("step.json")?, &run.flow.process, &models)?;
    Ok(models)
}

fn main() {
    if let Err(err) = run() {
        eprintln!("error: {err:#}");
        std::process::exit(1);
    }
}

fn run() -> Result<()> {
    let cli = Cli::parse();
    let jobs = cli.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    let open = |flow: &PathBuf| Run::open(flow, jobs, !cli.no_cache);
    match &cli.command {
        Command::Flow { flow } => ebcor::pipeline::flow(&open(flow)?),
        Command::Cells { flow } => cells::cells(&open(flow)?).map(|_| ()),
        Command::Step { flow } => {
            let run = open(flow)?;
            step::step_study(&run, &run.load::<Vec<CellInfo>>("cells.json")?).map(|_| ())
        }
        Command::Grid { flow } => {
            let run = open(flow)?;
            let step: StepStudy = run.load("step.json")?;
            grid::grids(&run, &run.load::<Vec<CellInfo>>("cells.json")?, step.rule).map(|_| ())
        }
        Command::Train { flow } => {
            let run = open(flow)?;
            let step: StepStudy = run.load("step.json")?;
            train::train(&run, &run.load::<Vec<CellInfo>>("cells.json")?, &run.load::<Vec<grid::GridResult>>("grids.json")?, &step).map(|_| ())
        }
        Command::Predict { flow, vdd, temp, process, name } => {
            // Refuse the point before the run folder and its decks are opened
            let mut point = ebcor::flow::command_point("", *vdd, *temp)?;
            let run = open(flow)?;
            point.process = process.clone().unwrap_or_else(|| run.flow.process.clone());
            let models = bases(&run)?;
            let model = select(&models, &point.process)?;
            let infos: Vec<CellInfo> = run.load("cells.json")?;
            let target = ebcor::flow::Target { name: name.clone().unwrap_or_else(|| point.label()), point };
            let prediction = predict::predict(&run, model, &infos, &target)?;
            predict::liberty(&run, model, &infos, &prediction, &[]).map(|_| ())
        }
        Command::Paths { flow } => {
            let run = open(flow)?;
            let infos: Vec<CellInfo> = run.load("cells.json")?;
            let step: StepStudy = run.load("step.json")?;
            let (results, misses) = paths::paths(&run, &infos, &step)?;
            let text = report::paths_report(&run.run_id, &results, &run.flow.paths, 1);
            std::fs::write(run.out.join("paths.md"), &text)?;
            println!("{text}");
            for miss in &misses {
                eprintln!("miss: {}  {}", miss.key, miss.reason);
            }
            let listed = paths::check_adder_rows(&run, &misses);
            match (paths::path_gate(&results), listed) {
                (Ok(()), Ok(())) => Ok(()),
                (Err(a), Ok(())) | (Ok(()), Err(a)) => Err(a),
                (Err(a), Err(b)) => anyhow::bail!("{a:#}\n{b:#}"),
            }
        }
        Command::Inversion { flow } => {
            let run = open(flow)?;
            let models = bases(&run)?;
            let infos: Vec<CellInfo> = run.load("cells.json")?;
            let paths: Option<Vec<paths::PointPaths>> = if run.flow.inversion.paths { Some(run.load("paths.json")?) } else { None };
            let result = inversion::inversion(&run, &models, &infos, paths.as_deref())?;
            let text = report::inversion_report(&run, &result, 1);
            std::fs::write(run.out.join("inversion.md"), &text)?;
            println!("{text}");
            Ok(())
        }
        Command::Verify { flow } => {
            let run = open(flow)?;
            let models = bases(&run)?;
            let infos: Vec<CellInfo> = run.load("cells.json")?;
            let mut verifications = Vec::new();
            for name in &run.flow.verify {
                let target = run.targets.iter().find(|t| &t.name == name).unwrap().clone();
                let model = select(&models, &target.point.process)?;
                let prediction = predict::predict(&run, model, &infos, &target)?;
                verifications.push(verify::verify(&run, model, &prediction, models.first())?);
            }
            // Arcs past the bound are left out of the written libraries of their process, so compare over the others
            for model in &models {
                let at_process: Vec<verify::Verification> = verifications.iter().filter(|v| v.process == model.process).cloned().collect();
                if at_process.is_empty() {
                    continue;
                }
                let omitted: Vec<String> = verify::missed_arcs(&at_process).into_iter().map(|(name, _, _)| name).collect();
                println!("Process {}, {} basis:\n", model.process, model.basis_label());
                println!("{}", report::comparison_text(model, &at_process, &omitted, 2)?);
            }
            verify::gate(&verifications)
        }
    }
}
