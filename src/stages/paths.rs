// Path correlation

use crate::deck::{Point, StepRule, Stimulus};
use crate::liberty::evaluate;
use crate::logic::TruthTable;
use crate::mapping::{LibertyCell, read_cells, readiness, refusal};
use crate::netlist::{Instance, Netlist, PathPin, Sensitisation, read_json, sensitise, spice_node};
use crate::path_deck::PathCircuit;
use crate::pending::{Miss, listed_faults};
use crate::pool::Measures;
use crate::run::Run;
use crate::sta::{Case, PathPoint, Timing, TimedPath, time};
use crate::stages::cells::CellInfo;
use crate::stages::step::StepStudy;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Bound on the error of a timed path against ngspice at the same point.
pub const PATH_BOUND: f64 = 0.10;

/// Adder rows asked of OpenSTA in all and for each endpoint, taken in falling delay order.
pub const CANDIDATES: usize = 200;

/// Distinct true adder paths simulated at each point.
pub const TRUE_PATHS: usize = 5;

/// Stages of every chain.
pub const STAGES: usize = 8;

/// Design name of the adder in compared paths.
pub const ADDER: &str = "adder4";

// chains

/// An eight-stage chain of one cell through one pin, with the side inputs tied.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Chain {
    pub name: String,
    pub stimulus: Stimulus,
}

/// Chains of every cell, one for each stimulus, so that every arc that a tied side state selects lies on a path.
pub fn chains(infos: &[CellInfo]) -> Vec<Chain> {
    infos.iter().flat_map(|info| &info.stimuli).map(|stimulus| Chain { name: chain_name(stimulus), stimulus: stimulus.clone() }).collect()
}

/// Name of a chain, such as nand2_1_A_Bh for pin A with B high.
pub fn chain_name(stimulus: &Stimulus) -> String {
    let short = stimulus.cell.strip_prefix("sg13g2_").unwrap_or(&stimulus.cell);
    let mut name = format!("{short}_{}", stimulus.related);
    for (pin, high) in &stimulus.side {
        write!(name, "_{pin}{}", if *high { "h" } else { "l" }).unwrap();
    }
    name
}

/// Netlist of one chain: stages s1, s2 and on between ports in_NAME and out_NAME.
pub fn chain_netlist(chain: &Chain, stages: usize) -> Netlist {
    let stimulus = &chain.stimulus;
    let input = format!("in_{}", chain.name);
    let output = format!("out_{}", chain.name);
    let net = |k: usize| match k {
        0 => input.clone(),
        k if k == stages => output.clone(),
        k => format!("{}_n{k}", chain.name),
    };
    let mut instances = Vec::new();
    for k in 1..=stages {
        let mut pins = BTreeMap::new();
        pins.insert(stimulus.related.clone(), net(k - 1));
        pins.insert(stimulus.output.clone(), net(k));
        for (pin, high) in &stimulus.side {
            pins.insert(pin.clone(), if *high { "1'b1".to_string() } else { "1'b0".to_string() });
        }
        instances.push(Instance { name: format!("{}_s{k}", chain.name), cell: stimulus.cell.clone(), pins });
    }
    let nets = (0..=stages).map(|k| (net(k), net(k))).collect();
    Netlist { module: format!("chain_{}", chain.name), inputs: vec![input], outputs: vec![output], nets, instances }
}

/// One module that holds every netlist side by side, for OpenSTA.
pub fn verilog(module: &str, netlists: &[Netlist]) -> String {
    let inputs: Vec<&String> = netlists.iter().flat_map(|n| &n.inputs).collect();
    let outputs: Vec<&String> = netlists.iter().flat_map(|n| &n.outputs).collect();
    let ports: Vec<&str> = inputs.iter().chain(&outputs).map(|p| p.as_str()).collect();
    let mut text = format!("// Written by ebcor {}\n\nmodule {module} ({});\n", env!("CARGO_PKG_VERSION"), ports.join(", "));
    for port in &inputs {
        writeln!(text, "  input {port};").unwrap();
    }
    for port in &outputs {
        writeln!(text, "  output {port};").unwrap();
    }
    let mut wires: Vec<&String> = netlists.iter().flat_map(|n| n.instances.iter().flat_map(|i| i.pins.values())).collect();
    wires.sort();
    wires.dedup();
    for wire in wires {
        if !wire.starts_with("1'b") && !inputs.contains(&wire) && !outputs.contains(&wire) {
            writeln!(text, "  wire {wire};").unwrap();
        }
    }
    for instance in netlists.iter().flat_map(|n| &n.instances) {
        let pins: Vec<String> = instance.pins.iter().map(|(pin, net)| format!(".{pin}({net})")).collect();
        writeln!(text, "  {} {} ({});", instance.cell, instance.name, pins.join(", ")).unwrap();
    }
    text.push_str("endmodule\n");
    text
}

// adder mapping

/// Maps the adder to one Liberty with Yosys and ABC, and returns the mapped netlist's path.
pub fn map_adder(root: &Path, liberty: &Path, folder: &Path) -> Result<PathBuf> {
    let netlist = folder.join("adder4.v");
    let log = folder.join("yosys.log");
    let output = Command::new("yosys")
        .arg("-q")
        .arg("-l")
        .arg(&log)
        .arg("-c")
        .arg(root.join("yosys/map_adder.tcl"))
        .env("EBCOR_LIBERTY", liberty)
        .env("EBCOR_RTL", root.join("yosys/adder4.v"))
        .env("EBCOR_NETLIST", &netlist)
        .env("EBCOR_JSON", folder.join("adder4.json"))
        .env("TMPDIR", "/tmp")
        .output()
        .context("starting yosys")?;
    let printed = String::from_utf8_lossy(&output.stdout);
    if !output.status.success() || !printed.contains("ebcor map_adder done") {
        bail!("yosys did not map the adder to {} ({}; log {})", liberty.display(), output.status, log.display());
    }
    let text = std::fs::read_to_string(&log).with_context(|| format!("reading the Yosys log {}", log.display()))?;
    check_yosys_log(&text).with_context(|| format!("mapping the adder to {} (log {})", liberty.display(), log.display()))?;
    Ok(netlist)
}

/// Fails on any warning or error of Yosys or ABC but ABC's note that the network has no latches.
pub fn check_yosys_log(text: &str) -> Result<()> {
    for (number, line) in text.lines().enumerate() {
        if line.contains("ABC: Warning: The network is combinational") {
            continue;
        }
        if crate::sta::is_message(line.trim_start().trim_start_matches("ABC:")) {
            bail!("line {}: \"{}\"", number + 1, line.trim());
        }
    }
    Ok(())
}

/// Cells of a written Liberty and, when ABC would refuse it, the reason. A file that cannot be read fails.
pub fn adder_library(liberty: &Path) -> Result<(Vec<LibertyCell>, Option<String>)> {
    let text = std::fs::read_to_string(liberty).with_context(|| format!("reading {}", liberty.display()))?;
    let cells = read_cells(&text).with_context(|| format!("reading the cells of {}", liberty.display()))?;
    let found = readiness(&cells).with_context(|| format!("finding the cell roles of {}", liberty.display()))?;
    let refused = refusal(&found).map(|why| format!("{} cannot be mapped by ABC because it {why}", liberty.display()));
    Ok((cells, refused))
}

/// Truth tables of the Liberty's cells, from their functions.
pub fn liberty_logic(cells: &[LibertyCell]) -> Result<BTreeMap<String, TruthTable>> {
    let mut logic = BTreeMap::new();
    for cell in cells {
        let [(output, function)] = cell.outputs.as_slice() else { bail!("{} has {} outputs", cell.name, cell.outputs.len()) };
        let n = cell.inputs.len();
        let mut rows = Vec::new();
        for vector in 0..(1usize << n) {
            let values: BTreeMap<String, bool> = cell.inputs.iter().enumerate().map(|(i, pin)| (pin.clone(), vector >> (n - 1 - i) & 1 == 1)).collect();
            rows.push(evaluate(function, &values).with_context(|| format!("{}/{output}", cell.name))?);
        }
        logic.insert(cell.name.clone(), TruthTable { inputs: cell.inputs.clone(), output: output.clone(), rows });
    }
    Ok(logic)
}

// simulation

/// SPICE instance lines of a netlist, with constants on the rails.
pub fn spice_instances(run: &Run, netlist: &Netlist) -> Result<Vec<String>> {
    netlist
        .instances
        .iter()
        .map(|instance| {
            let nodes = instance.pins.iter().map(|(pin, net)| (pin.clone(), spice_node(net))).collect();
            run.decks.instance(&instance.name, &instance.cell, &nodes)
        })
        .collect()
}

/// Nets of a timed path with their edges: the start port and every cell output after it.
pub fn path_nets(netlist: &Netlist, path: &TimedPath) -> Result<Vec<(String, bool)>> {
    let mut nets = Vec::new();
    for point in &path.points {
        let net = match point.pin.split_once('/') {
            None => netlist.net(&point.pin)?.to_string(),
            Some((name, pin)) => {
                let instance = netlist.instances.iter().find(|i| i.name == name).with_context(|| format!("path pin {} names no instance", point.pin))?;
                instance.pins.get(pin).with_context(|| format!("path pin {} is not a pin of {}", point.pin, instance.cell))?.clone()
            }
        };
        if nets.last().map(|(last, rise): &(String, bool)| *last != net || *rise != point.rise).unwrap_or(true) {
            nets.push((net, point.rise));
        }
    }
    Ok(nets)
}

/// A path compared at one point, with OpenSTA's and ngspice's delay in ns.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Compared {
    pub point: String,
    pub design: String,
    pub path: String,
    pub side: String,
    pub sta: f64,
    pub spice: f64,
    /// OpenSTA's delay of an adder path under its own vector (set_case_analysis on every other primary input)
    #[serde(default)]
    pub case_sta: Option<f64>,
    /// OpenSTA's arrivals of the other rows with the same pins and edges, through other arcs of a cell
    #[serde(default)]
    pub repeats: Vec<f64>,
}

impl Compared {
    /// Signed error of OpenSTA against ngspice.
    pub fn error(&self) -> f64 {
        (self.sta - self.spice) / self.spice
    }

    /// Signed error of OpenSTA under the path's own vector against ngspice.
    pub fn case_error(&self) -> Option<f64> {
        self.case_sta.map(|sta| (sta - self.spice) / self.spice)
    }
}

/// The compared path with the largest error in size, the first of equals. An error that is not a number is the worst.
pub fn worst_path(compared: &[Compared]) -> Option<&Compared> {
    worst_by(compared.iter(), Compared::error)
}

/// The path timed under its own vector with the largest error in size, the first of equals, a NaN the worst.
pub fn worst_case_path(compared: &[Compared]) -> Option<&Compared> {
    worst_by(compared.iter().filter(|c| c.case_sta.is_some()), |c| c.case_error().unwrap_or(f64::NAN))
}

fn worst_by<'a>(compared: impl Iterator<Item = &'a Compared>, error: impl Fn(&Compared) -> f64) -> Option<&'a Compared> {
    let size = |c: &Compared| if error(c).is_nan() { f64::INFINITY } else { error(c).abs() };
    compared.fold(None, |worst: Option<&Compared>, c| match worst {
        Some(w) if size(c) <= size(w) => Some(w),
        _ => Some(c),
    })
}

/// The constant of every primary input but the path's start, from the path's vector, in the
/// netlist's input order. An input that the vector leaves unset, or a vector entry that is no
/// other primary input, fails with its name.
pub fn case_constants(inputs: &[String], start: &str, vector: &BTreeMap<String, bool>) -> Result<Vec<(String, bool)>> {
    if !inputs.iter().any(|i| i == start) {
        bail!("path start {start} is not a primary input");
    }
    if let Some(extra) = vector.keys().find(|k| *k == start || !inputs.contains(k)) {
        bail!("the vector sets {extra}, which is not another primary input of the path's module");
    }
    inputs
        .iter()
        .filter(|i| *i != start)
        .map(|i| vector.get(i).map(|high| (i.clone(), *high)).with_context(|| format!("the vector leaves primary input {i} unset, so the path cannot be timed under it")))
        .collect()
}

/// Times one path again with OpenSTA under its own vector and returns its arrival in ns.
/// OpenSTA must report that very path, pin for pin and edge for edge.
pub fn time_under_vector(script: &Path, timing: Timing, log: &Path) -> Result<f64> {
    let case = timing.case.as_ref().context("no path and vector were given to time under")?;
    let wanted = case.path.text();
    let reports = time(script, &timing, log)?;
    let path = only_path(&reports, "case")?;
    if path.text() != wanted {
        bail!("under its vector OpenSTA timed {} where {wanted} was asked for (log {})", path.text(), log.display());
    }
    Ok(path.arrival)
}

/// An adder path that no vector of the other inputs sensitises with its side inputs steady.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FalsePath {
    pub point: String,
    pub path: String,
    pub arrival: f64,
    pub result: String,
    /// Arrivals of the other rows with the same pins and edges
    #[serde(default)]
    pub repeats: Vec<f64>,
}

/// One pin path of OpenSTA's report with the rows that repeat it.
#[derive(Clone, Debug, PartialEq)]
pub struct DistinctPath {
    /// The row with the largest arrival, which is OpenSTA's default timing of the path
    pub path: TimedPath,
    /// Arrivals of the other rows, largest first
    pub repeats: Vec<f64>,
}

impl DistinctPath {
    /// OpenSTA rows that the path stands for.
    pub fn rows(&self) -> usize {
        1 + self.repeats.len()
    }
}

/// Merges the rows of one pin path into one path, in falling order of arrival.
///
/// OpenSTA lists a pin path once for each arc that it can take through a cell with conditional
/// arcs, with the same pins and edges and other arrivals, so paths are told apart by their pins
/// and edges alone. Each path keeps the largest arrival of its rows, whatever their order.
pub fn distinct_paths(rows: &[TimedPath]) -> Vec<DistinctPath> {
    let mut sorted: Vec<&TimedPath> = rows.iter().collect();
    sorted.sort_by(|a, b| b.arrival.total_cmp(&a.arrival));
    let mut out: Vec<DistinctPath> = Vec::new();
    let mut index: BTreeMap<String, usize> = BTreeMap::new();
    for row in sorted {
        match index.get(&row.text()) {
            Some(&i) => out[i].repeats.push(row.arrival),
            None => {
                index.insert(row.text(), out.len());
                out.push(DistinctPath { path: row.clone(), repeats: Vec::new() });
            }
        }
    }
    out
}

/// Distinct paths taken for simulation with their vectors, and the false ones passed over before them.
#[derive(Clone, Debug)]
pub struct Selection {
    pub chosen: Vec<(DistinctPath, BTreeMap<String, bool>)>,
    pub false_paths: Vec<(DistinctPath, String)>,
}

/// Takes the first `wanted` distinct paths that a vector sensitises, in falling delay order.
/// Fewer fails, with the true paths found and the false ones named.
pub fn select_true(distinct: &[DistinctPath], wanted: usize, mut sensitise: impl FnMut(&TimedPath) -> Result<Sensitisation>) -> Result<Selection> {
    let mut selection = Selection { chosen: Vec::new(), false_paths: Vec::new() };
    for path in distinct {
        if selection.chosen.len() == wanted {
            break;
        }
        let found = sensitise(&path.path).with_context(|| format!("sensitising {}", path.path.text()))?;
        match found.vector {
            Some(vector) => selection.chosen.push((path.clone(), vector)),
            None => selection.false_paths.push((path.clone(), found.summary())),
        }
    }
    if selection.chosen.len() < wanted {
        let rows: usize = distinct.iter().map(DistinctPath::rows).sum();
        let named = |paths: Vec<String>| if paths.is_empty() { "none".to_string() } else { paths.join("; ") };
        bail!(
            "only {} of the {} distinct paths in OpenSTA's {rows} rows are true, fewer than the {wanted} that must be simulated (true: {}; false: {})",
            selection.chosen.len(),
            distinct.len(),
            named(selection.chosen.iter().map(|(p, _)| p.path.text()).collect()),
            named(selection.false_paths.iter().map(|(p, result)| format!("{} ({result})", p.path.text())).collect())
        );
    }
    Ok(selection)
}

/// A simulated path netlist with the OpenSTA figures that set its deck, and the compared delays that it measures.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TimedCircuit {
    pub circuit: PathCircuit,
    pub expected: f64,
    pub fastest: f64,
    /// Measurement and compared path of each edge, such as ("delay_second", "chain inv_2_A in v to ...").
    pub edges: Vec<(String, String)>,
}

/// Paths of one point.
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct PointPaths {
    pub point: String,
    pub compared: Vec<Compared>,
    #[serde(default)]
    pub circuits: Vec<TimedCircuit>,
    pub false_paths: Vec<FalsePath>,
    /// OpenSTA's adder rows
    pub candidates: usize,
    /// Distinct pin paths among those rows
    #[serde(default)]
    pub distinct: usize,
    pub adder_cells: BTreeMap<String, usize>,
    pub sdf_arrival: Option<f64>,
    /// Arrival difference in ps and the reason, where the SDF round trip passes a non_unate pin and differs
    #[serde(default)]
    pub sdf_miss: Option<(f64, String)>,
    pub unmapped: Option<String>,
}

fn side_text(values: &BTreeMap<String, bool>) -> String {
    values.iter().map(|(pin, high)| format!("{pin}={}", *high as u8)).collect::<Vec<_>>().join(" ")
}

fn point_of(run: &Run, name: &str) -> Result<Point> {
    let target = run.targets.iter().find(|t| t.name == name).with_context(|| format!("paths point {name} is no corner that the flow writes"))?;
    Ok(target.point.clone())
}

fn delay(measures: &Measures, name: &str) -> Result<f64> {
    let value = measures.get(name).copied().with_context(|| format!("measurement {name} is missing"))? * 1e9;
    if !(value > 0.0) {
        bail!("path delay {name} is not positive ({value} ns)");
    }
    Ok(value)
}

/// Times the chains and the adder at one point with OpenSTA and simulates them with ngspice.
pub fn point_paths(run: &Run, infos: &[CellInfo], step: StepRule, name: &str) -> Result<PointPaths> {
    let settings = &run.flow.paths;
    let point = point_of(run, name)?;
    let liberty = run.out.join(format!("ebcor_{name}.lib"));
    if !liberty.is_file() {
        bail!("no Liberty was written at paths point {name} ({} is missing)", liberty.display());
    }
    let folder = run.out.join("paths").join(name);
    std::fs::create_dir_all(&folder)?;
    let script = run.root.join("tcl/time_paths.tcl");
    let mut result = PointPaths { point: name.to_string(), ..Default::default() };

    // Time the chains
    let chain_list = chains(infos);
    let netlists: Vec<Netlist> = chain_list.iter().map(|c| chain_netlist(c, STAGES)).collect();
    let chains_file = folder.join("chains.v");
    std::fs::write(&chains_file, verilog("chains", &netlists))?;
    let timing = Timing { liberty: &liberty, netlist: &chains_file, top: "chains", mode: "chains", slew: settings.slew, load: settings.load, paths: 1, sdf: None, case: None };
    let reports = time(&script, &timing, &folder.join("sta_chains.log"))?;

    // Simulate each chain with both edges in one deck
    let mut jobs = Vec::new();
    let mut timed = Vec::new();
    for (chain, netlist) in chain_list.iter().zip(&netlists) {
        let first = only_path(&reports, &format!("{} rise", chain.name))?;
        let second = only_path(&reports, &format!("{} fall", chain.name))?;
        let nets = path_nets(netlist, &first)?;
        let circuit = PathCircuit {
            name: format!("chain {}", chain.name),
            path: first.text(),
            cells: vec![chain.stimulus.cell.clone()],
            instances: spice_instances(run, netlist)?,
            levels: Vec::new(),
            loads: vec![(spice_node(&netlist.outputs[0]), settings.load)],
            nets: nets.iter().map(|(n, r)| (spice_node(n), *r)).collect(),
            both_edges: true,
        };
        let fastest = first.points.iter().chain(&second.points).map(|p| p.slew).fold(f64::INFINITY, f64::min);
        let expected = first.arrival.max(second.arrival);
        jobs.push(run.decks.path_job(&circuit, &point, settings.slew, expected, fastest, step)?);
        let edges = vec![("delay_first".to_string(), format!("chain {} {}", chain.name, first.ends())), ("delay_second".to_string(), format!("chain {} {}", chain.name, second.ends()))];
        result.circuits.push(TimedCircuit { circuit, expected, fastest, edges });
        timed.push((chain, first, second));
    }

    // Time the adder where the library can be mapped
    let mut adder = None;
    let (cells, refused) = adder_library(&liberty)?;
    match refused {
        Some(reason) => {
            eprintln!("paths at {name}: the adder is not mapped: {reason}");
            result.unmapped = Some(reason);
        }
        None => {
            let mapped = map_adder(&run.root, &liberty, &folder)?;
            let netlist = read_json(&mapped.with_extension("json"))?;
            let sdf = folder.join("adder4.sdf");
            let timing = Timing { liberty: &liberty, netlist: &mapped, top: "adder4", mode: "adder", slew: settings.slew, load: settings.load, paths: CANDIDATES, sdf: Some(&sdf), case: None };
            let reports = time(&script, &timing, &folder.join("sta_adder.log"))?;
            let mut paths = reports.get("adder").context("OpenSTA gave no adder report")?.clone();
            let sdf_path = only_path(&reports, "adder sdf")?;
            paths.sort_by(|a, b| b.arrival.total_cmp(&a.arrival));
            result.sdf_miss = check_sdf(&paths[0], &sdf_path, &non_unate_pins(infos))?;
            result.sdf_arrival = Some(sdf_path.arrival);
            result.candidates = paths.len();
            for instance in &netlist.instances {
                *result.adder_cells.entry(instance.cell.clone()).or_default() += 1;
            }
            let instances = spice_instances(run, &netlist)?;
            adder = Some((netlist, instances, paths, liberty_logic(&cells)?, mapped));
        }
    }

    // Sensitise the distinct adder paths in falling delay order
    let mut adder_timed = Vec::new();
    if let Some((netlist, instances, paths, logic, mapped_file)) = &adder {
        let distinct = distinct_paths(paths);
        result.distinct = distinct.len();
        let selection = select_true(&distinct, TRUE_PATHS, |path| {
            let pins: Vec<PathPin> = path.points.iter().map(|p| PathPin { pin: p.pin.clone(), rise: p.rise }).collect();
            sensitise(netlist, logic, &pins)
        })
        .with_context(|| format!("paths at {name}"))?;
        for (path, result_text) in &selection.false_paths {
            result.false_paths.push(FalsePath { point: name.to_string(), path: path.path.text(), arrival: path.path.arrival, result: result_text.clone(), repeats: path.repeats.clone() });
        }
        for (distinct_path, vector) in &selection.chosen {
            let path = &distinct_path.path;
            let nets = path_nets(netlist, path)?;
            let cells: Vec<String> = netlist.instances.iter().map(|i| i.cell.clone()).collect();
            let circuit = PathCircuit {
                name: format!("adder {} to {}", path.start, path.end),
                path: format!("{} with {}", path.text(), side_text(vector)),
                cells,
                instances: instances.clone(),
                levels: vector.iter().map(|(input, high)| (spice_node(input), *high)).collect(),
                loads: netlist.outputs.iter().map(|o| (spice_node(o), settings.load)).collect(),
                nets: nets.iter().map(|(n, r)| (spice_node(n), *r)).collect(),
                both_edges: false,
            };
            let fastest = path.points.iter().map(|p| p.slew).fold(f64::INFINITY, f64::min);
            jobs.push(run.decks.path_job(&circuit, &point, settings.slew, path.arrival, fastest, step)?);
            let edges = vec![("delay_first".to_string(), format!("adder4 {} with {}", path.text(), side_text(vector)))];
            result.circuits.push(TimedCircuit { circuit, expected: path.arrival, fastest, edges });

            // The same path timed again under its own vector
            let constants = case_constants(&netlist.inputs, &path.start, vector).with_context(|| format!("timing {} under its vector", path.text()))?;
            let log = folder.join(format!("sta_case{}.log", adder_timed.len()));
            let timing = Timing { liberty: &liberty, netlist: mapped_file, top: "adder4", mode: "case", slew: settings.slew, load: settings.load, paths: 1, sdf: None, case: Some(Case { constants: &constants, path }) };
            let case_sta = time_under_vector(&script, timing, &log)?;
            adder_timed.push((distinct_path.clone(), side_text(vector), case_sta));
        }
    }

    // Simulate and compare
    let results = run.pool.run_all_ok(&format!("paths at {name}"), &jobs)?;

    // Keep each deck and its measurements beside the netlists, so that a path can be run again on its own
    for (i, (job, measures)) in jobs.iter().zip(&results).enumerate() {
        std::fs::write(folder.join(format!("path{i}.sp")), &job.attempts[0])?;
        std::fs::write(folder.join(format!("path{i}.json")), serde_json::to_string_pretty(measures)?)?;
    }
    let mut results = results.iter();
    for (chain, first, second) in &timed {
        let measures = results.next().unwrap();
        let side = chain.stimulus.state().replace(',', " ");
        for (path, measure) in [(first, "delay_first"), (second, "delay_second")] {
            result.compared.push(Compared {
                point: name.to_string(),
                design: format!("chain {}", chain.name),
                path: path.ends(),
                side: side.clone(),
                sta: path.arrival,
                spice: delay(measures, measure)?,
                case_sta: None,
                repeats: Vec::new(),
            });
        }
    }
    for (n, (distinct_path, side, case_sta)) in adder_timed.iter().enumerate() {
        let measures = results.next().unwrap();
        let spice = delay(measures, "delay_first")?;
        let path = &distinct_path.path;
        result.compared.push(Compared {
            point: name.to_string(),
            design: ADDER.into(),
            path: path.text(),
            side: side.clone(),
            sta: path.arrival,
            spice,
            case_sta: Some(*case_sta),
            repeats: distinct_path.repeats.clone(),
        });
        eprintln!("paths at {name}: adder path {n} under its own vector: OpenSTA {case_sta:.5} ns, {:+.2}%", 100.0 * (case_sta - spice) / spice);
    }
    for c in &result.compared {
        eprintln!("paths at {name}: {}: OpenSTA {:.5} ns, ngspice {:.5} ns, {:+.2}%", c.design, c.sta, c.spice, 100.0 * c.error());
    }
    Ok(result)
}

fn only_path(reports: &BTreeMap<String, Vec<TimedPath>>, name: &str) -> Result<TimedPath> {
    let paths = reports.get(name).with_context(|| format!("OpenSTA gave no report {name}"))?;
    match paths.as_slice() {
        [path] => Ok(path.clone()),
        _ => bail!("report {name} holds {} paths where one was asked for", paths.len()),
    }
}

/// Input pins whose arcs are non_unate, as CELL/PIN.
pub fn non_unate_pins(infos: &[CellInfo]) -> BTreeSet<String> {
    let mut out = BTreeSet::new();
    for info in infos {
        for pin in &info.inputs {
            let senses: BTreeSet<bool> = info.stimuli.iter().filter(|s| &s.related == pin).map(|s| s.positive).collect();
            if senses.len() > 1 {
                out.insert(format!("{}/{pin}", info.name));
            }
        }
    }
    out
}

/// Checks that the worst path timed from the read-back SDF is the worst path timed from Liberty.
///
/// Each written delay is rounded to five decimals, so the two may differ by half a unit of the
/// last decimal for each delay on the path. OpenSTA's write_sdf gives a non_unate arc one delay
/// for each output edge, taken from one input edge only, so where either path passes a
/// non_unate pin a difference is returned as a listed miss (arrival difference in ps) instead
/// of an error.
pub fn check_sdf(worst: &TimedPath, from_sdf: &TimedPath, non_unate: &BTreeSet<String>) -> Result<Option<(f64, String)>> {
    let allowed = 0.5e-5 * worst.points.len() as f64;
    if from_sdf.text() == worst.text() && (from_sdf.arrival - worst.arrival).abs() <= allowed {
        return Ok(None);
    }
    let text = format!("the SDF read back gives worst path {} at {} ns, where Liberty gave {} at {} ns", from_sdf.text(), from_sdf.arrival, worst.text(), worst.arrival);
    let pin_of = |p: &PathPoint| p.pin.rsplit_once('/').map(|(_, pin)| format!("{}/{pin}", p.cell));
    let passed: Vec<String> = worst.points.iter().chain(&from_sdf.points).filter_map(pin_of).filter(|pin| non_unate.contains(pin)).collect::<BTreeSet<_>>().into_iter().collect();
    if passed.is_empty() {
        bail!("{text}");
    }
    let figure = 1000.0 * (from_sdf.arrival - worst.arrival).abs();
    Ok(Some((figure, format!("{text}, {figure:.3} ps apart; the paths pass the non_unate pins {}, and write_sdf gives each output edge of such a pin one delay for both input edges", passed.join(", ")))))
}

/// Runs every paths point of the flow, each with the step rule of its process, and returns the results and the mapping misses.
pub fn paths(run: &Run, infos: &[CellInfo], study: &StepStudy) -> Result<(Vec<PointPaths>, Vec<Miss>)> {
    let mut all = Vec::new();
    let mut misses = Vec::new();
    for name in &run.flow.paths.points {
        let step = study.rule_at(&run.flow.process, &point_of(run, name)?.process)?;
        let result = point_paths(run, infos, step, name)?;
        if let Some(reason) = &result.unmapped {
            misses.push(Miss { key: format!("ebcor:{}:adder:{name}", run.flow.name), figure: f64::NAN, reason: format!("the adder is not mapped at {name}: {reason}") });
        }
        if let Some((figure, reason)) = &result.sdf_miss {
            misses.push(Miss { key: format!("ebcor:{}:sdf:{name}", run.flow.name), figure: *figure, reason: format!("at {name} {reason}") });
        }
        all.push(result);
    }
    run.save("paths.json", &all)?;
    Ok((all, misses))
}

/// Fails when signoff/pending is out of step with the adders that were not mapped and the SDF round trips that differ.
pub fn check_adder_rows(run: &Run, misses: &[Miss]) -> Result<()> {
    let faults = listed_faults(run, misses, &[format!("ebcor:{}:adder:", run.flow.name), format!("ebcor:{}:sdf:", run.flow.name)])?;
    if !faults.is_empty() {
        bail!("signoff/pending is out of step with the adder mapping:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

/// The path gate: the worst path error at every point within the bound.
pub fn path_gate(results: &[PointPaths]) -> Result<()> {
    if results.is_empty() {
        bail!("no paths point was run, so the path gate is undecided");
    }
    let mut misses = Vec::new();
    for point in results {
        let Some(worst) = worst_path(&point.compared) else { bail!("no path was compared at {}", point.point) };
        if !(worst.error().abs() <= PATH_BOUND) {
            misses.push(format!("{}: {} {} is {:+.2}% (OpenSTA {:.5} ns, ngspice {:.5} ns)", point.point, worst.design, worst.path, 100.0 * worst.error(), worst.sta, worst.spice));
        }
        if point.unmapped.is_none() {
            let adder: BTreeSet<&str> = point.compared.iter().filter(|c| c.design == ADDER).map(|c| c.path.as_str()).collect();
            let rows = point.compared.iter().filter(|c| c.design == ADDER).count();
            if adder.len() < TRUE_PATHS || rows != adder.len() {
                bail!(
                    "{} compares {rows} adder paths of which {} are distinct, where {TRUE_PATHS} distinct paths must be, so the path gate is undecided",
                    point.point,
                    adder.len()
                );
            }
        }
        if let Some(untimed) = point.compared.iter().find(|c| c.design == ADDER && c.case_sta.is_none()) {
            bail!("adder path {} at {} was not timed under its own vector, so the path gate is undecided", untimed.path, point.point);
        }
        if let Some(worst) = worst_case_path(&point.compared) {
            let error = worst.case_error().unwrap_or(f64::NAN);
            if !(error.abs() <= PATH_BOUND) {
                misses.push(format!(
                    "{}: {} {} under its own vector is {:+.2}% (OpenSTA {:.5} ns, ngspice {:.5} ns)",
                    point.point,
                    worst.design,
                    worst.path,
                    100.0 * error,
                    worst.case_sta.unwrap_or(f64::NAN),
                    worst.spice
                ));
            }
        }
    }
    if !misses.is_empty() {
        bail!("path gate missed (bound {}%):\n  {}", 100.0 * PATH_BOUND, misses.join("\n  "));
    }
    eprintln!("path gate met at {} point(s)", results.len());
    Ok(())
}
