// Ebcor command line

use anyhow::Result;
use clap::{Parser, Subcommand};
use ebcor::flow::Run;
use ebcor::stages;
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
        Command::Cells { flow } => stages::cells(&open(flow)?).map(|_| ()),
        Command::Step { flow } => {
            let run = open(flow)?;
            stages::step_study(&run, &run.load::<Vec<stages::CellInfo>>("cells.json")?).map(|_| ())
        }
        Command::Grid { flow } => {
            let run = open(flow)?;
            let step: stages::StepStudy = run.load("step.json")?;
            stages::grids(&run, &run.load::<Vec<stages::CellInfo>>("cells.json")?, step.rule).map(|_| ())
        }
        Command::Train { flow } => {
            let run = open(flow)?;
            let step: stages::StepStudy = run.load("step.json")?;
            stages::train(&run, &run.load::<Vec<stages::CellInfo>>("cells.json")?, &run.load::<Vec<stages::GridResult>>("grids.json")?, step.rule).map(|_| ())
        }
        Command::Predict { flow, vdd, temp, name } => {
            // Refuse the point before the run folder and its decks are opened
            let mut point = ebcor::flow::command_point("", *vdd, *temp)?;
            let run = open(flow)?;
            point.process = run.flow.process.clone();
            let model: stages::Model = run.load("model.json")?;
            let infos: Vec<stages::CellInfo> = run.load("cells.json")?;
            let target = ebcor::flow::Target { name: name.clone().unwrap_or_else(|| point.label()), point };
            let prediction = stages::predict(&run, &model, &infos, &target)?;
            stages::liberty(&run, &model, &infos, &prediction, &[]).map(|_| ())
        }
        Command::Paths { flow } => {
            let run = open(flow)?;
            let infos: Vec<stages::CellInfo> = run.load("cells.json")?;
            let step: stages::StepStudy = run.load("step.json")?;
            let (results, misses) = ebcor::paths::paths(&run, &infos, step.rule)?;
            let text = ebcor::paths::report(&run.run_id, &results, &run.flow.paths, 1);
            std::fs::write(run.out.join("paths.md"), &text)?;
            println!("{text}");
            for miss in &misses {
                eprintln!("miss: {}  {}", miss.key, miss.reason);
            }
            let listed = ebcor::paths::check_adder_rows(&run, &misses);
            match (ebcor::paths::path_gate(&results), listed) {
                (Ok(()), Ok(())) => Ok(()),
                (Err(a), Ok(())) | (Ok(()), Err(a)) => Err(a),
                (Err(a), Err(b)) => anyhow::bail!("{a:#}\n{b:#}"),
            }
        }
        Command::Inversion { flow } => {
            let run = open(flow)?;
            let model: stages::Model = run.load("model.json")?;
            let infos: Vec<stages::CellInfo> = run.load("cells.json")?;
            let paths: Option<Vec<ebcor::paths::PointPaths>> = if run.flow.inversion.paths { Some(run.load("paths.json")?) } else { None };
            let result = ebcor::inversion::inversion(&run, &model, &infos, paths.as_deref())?;
            println!("{}", ebcor::inversion::report(&run, &result, 1));
            Ok(())
        }
        Command::Verify { flow } => {
            let run = open(flow)?;
            let model: stages::Model = run.load("model.json")?;
            let infos: Vec<stages::CellInfo> = run.load("cells.json")?;
            let mut verifications = Vec::new();
            for name in &run.flow.verify {
                let target = run.targets.iter().find(|t| &t.name == name).unwrap().clone();
                let prediction = stages::predict(&run, &model, &infos, &target)?;
                verifications.push(stages::verify(&run, &model, &prediction)?);
            }
            // Arcs past the bound are left out of the written libraries, so compare over the others
            let omitted: Vec<String> = stages::missed_arcs(&verifications).into_iter().map(|(name, _, _)| name).collect();
            println!("{}", stages::comparison_text(&model, &verifications, &omitted)?);
            stages::gate(&verifications)
        }
    }
}
