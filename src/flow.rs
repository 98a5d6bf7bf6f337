// Flow file and targets

use crate::crossing::Check;
use crate::deck::{PROCESSES, Point, StepRule};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlowFile {
    pub name: String,
    pub kit: String,
    pub process: String,
    pub cells: Vec<String>,
    pub targets: String,
    pub verify: Vec<String>,
    pub training: Training,
    pub grid: GridSettings,
    pub model: ModelSettings,
    pub step: StepRule,
    #[serde(default)]
    pub step_check: Vec<StepCheck>,
    pub capacitance: CapacitanceSettings,
    pub paths: PathSettings,
    pub inversion: InversionSettings,
    pub baseline: BaselineSettings,
    /// Points that the flow predicts and may verify beside the corners of its limits file, whose libraries signoff does not read
    #[serde(default)]
    pub point: Vec<FlowPoint>,
}

/// A point named in the flow file itself.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlowPoint {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// Supplies of the worst-corner step, the delay tables that get direct brackets, and whether paths get them.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InversionSettings {
    pub flight_supplies: Vec<f64>,
    pub brackets: Brackets,
    pub paths: bool,
    /// Flight supplies of the joint processes, each with the kit corner that linear scaling starts from
    #[serde(default)]
    pub corners: Vec<ProcessSupply>,
}

/// A flight supply of a joint process, the corner of that process whose direct tables linear scaling scales, and the check whose worst corner is sought.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ProcessSupply {
    pub process: String,
    pub vdd: f64,
    pub base: String,
    pub check: Check,
}

/// Every delay table with its lowest, middle and highest entry, or the listed ones.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(untagged)]
pub enum Brackets {
    Every(String),
    Listed(Vec<BracketChoice>),
}

/// One entry of one delay table, named by its role in the table.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BracketChoice {
    pub cell: String,
    pub pin: String,
    #[serde(default = "no_side_state")]
    pub state: String,
    pub kind: String,
    pub entry: String,
}

fn no_side_state() -> String {
    "none".to_string()
}

/// Delay tables that the inversion stage brackets.
pub const DELAY_KINDS: [&str; 2] = ["cell_rise", "cell_fall"];

/// Roles of the bracketed entries of a delay table.
pub const ROLES: [&str; 3] = ["lowest", "middle", "highest"];

/// Reference entries at which the k-factors of the linear-scaling baseline are fitted.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BaselineSettings {
    pub reference: crate::scaling::References,
}

/// Input transition (ns) and output load (pF) of the timed paths, and the points where they are timed.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathSettings {
    pub slew: f64,
    pub load: f64,
    pub points: Vec<String>,
}

/// An entry added to the time-step study at its own point, for every stimulus of its cell.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StepCheck {
    pub cell: String,
    pub vdd: f64,
    pub temp: f64,
    pub slew: f64,
    pub load: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Training {
    pub vdd: Vec<f64>,
    pub temp: Vec<f64>,
    /// Other processes trained at the same points, whose snapshots join the flow's own in one joint basis
    #[serde(default)]
    pub joint: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridSettings {
    pub budget: usize,
    pub rounds: usize,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ModelSettings {
    pub max_order: usize,
    /// Also train one family for each cell and kind, and report it beside the library-wide ones
    #[serde(default)]
    pub per_cell_study: bool,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapacitanceSettings {
    pub slew: f64,
    pub load: f64,
}

/// One point at which a Liberty file is predicted.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Target {
    pub name: String,
    pub point: Point,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<LimitsCorner>,
}

#[derive(Deserialize)]
struct LimitsCorner {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
}

pub const TEMP_LOW: f64 = -40.0;

pub const TEMP_HIGH: f64 = 125.0;

/// Lowest temperature that a deck can be given, in C.
pub const ABSOLUTE_ZERO: f64 = -273.15;

pub fn extrapolated(temp: f64) -> bool {
    !(TEMP_LOW..=TEMP_HIGH).contains(&temp)
}

/// Lowest and highest value of a list (infinity and minus infinity for an empty list).
fn span(values: &[f64]) -> (f64, f64) {
    (values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
}

/// Whether a value lies outside the lowest to highest of a list, ends included as inside.
pub fn outside_span(values: &[f64], value: f64) -> bool {
    let (low, high) = span(values);
    !(low..=high).contains(&value)
}

/// Refuses a point at which no deck can run: a supply at or below zero, or a supply or temperature that is no number.
pub fn check_point(point: &Point) -> Result<()> {
    if !point.vdd.is_finite() || !point.temp.is_finite() {
        bail!("point {} V, {} C is not a number on both axes", point.vdd, point.temp);
    }
    if point.vdd <= 0.0 {
        bail!("supply {} V is at or below zero, so no cell can switch there", point.vdd);
    }
    if point.temp < ABSOLUTE_ZERO {
        bail!("temperature {} C is below absolute zero ({ABSOLUTE_ZERO} C)", point.temp);
    }
    Ok(())
}

/// A point given on the command line, refused as `check_point` refuses it, with -0 C written as 0 C.
pub fn command_point(process: &str, vdd: f64, temp: f64) -> Result<Point> {
    let point = Point { process: process.to_string(), vdd, temp: temp + 0.0 };
    check_point(&point)?;
    Ok(point)
}

/// Sentences naming each axis on which a point lies outside the span of the training points,
/// where DEIM extrapolates its basis and no unseen-point proof holds.
pub fn basis_flags(training: &[Point], point: &Point) -> Vec<String> {
    if training.is_empty() {
        return vec!["the model has no training points (basis extrapolation on both axes)".to_string()];
    }
    let mut out = Vec::new();
    let supplies: Vec<f64> = training.iter().map(|p| p.vdd).collect();
    let temps: Vec<f64> = training.iter().map(|p| p.temp).collect();
    let words = |values: &[f64], unit: &str| {
        let (low, high) = span(values);
        format!("{} {unit} to {} {unit}", crate::deck::number(low), crate::deck::number(high))
    };
    if outside_span(&supplies, point.vdd) {
        out.push(format!("{} V is outside the training supplies {} (basis extrapolation)", crate::deck::number(point.vdd), words(&supplies, "V")));
    }
    if outside_span(&temps, point.temp) {
        out.push(format!("{} C is outside the training temperatures {} (basis extrapolation)", crate::deck::number(point.temp), words(&temps, "C")));
    }
    out
}

impl FlowFile {
    /// The flow's own process and then the joint ones, in training order.
    pub fn processes(&self) -> Vec<String> {
        std::iter::once(self.process.clone()).chain(self.training.joint.iter().cloned()).collect()
    }
}

/// Checks the processes of a flow: each a kit corner, none twice.
fn check_processes(flow: &FlowFile) -> Result<()> {
    let processes = flow.processes();
    for (n, process) in processes.iter().enumerate() {
        if !PROCESSES.contains(&process.as_str()) {
            bail!("flow {} names process {process}, which is none of the kit's corners ({})", flow.name, PROCESSES.join(", "));
        }
        if processes[..n].contains(process) {
            bail!("flow {} trains process {process} twice", flow.name);
        }
    }
    Ok(())
}

pub fn load_flow(path: &Path) -> Result<(FlowFile, String)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading flow file {}", path.display()))?;
    let flow: FlowFile = toml::from_str(&text).with_context(|| format!("parsing flow file {}", path.display()))?;
    if flow.cells.is_empty() {
        bail!("flow {} names no cells", flow.name);
    }
    check_processes(&flow)?;
    if flow.training.vdd.len() < 3 || flow.training.temp.len() < 3 {
        bail!("flow {} needs at least three training supplies and temperatures, so that one column is interior", flow.name);
    }
    for axis in [&flow.training.vdd, &flow.training.temp] {
        if axis.windows(2).any(|w| w[1] <= w[0]) {
            bail!("training axes must be strictly increasing");
        }
    }
    if !(flow.step.steps_per_edge >= 1.0 && flow.step.reltol > 0.0 && flow.step.trtol > 0.0) {
        bail!("step rule must have at least one step per edge, a positive reltol and a positive trtol");
    }
    for check in &flow.step_check {
        if !flow.cells.contains(&check.cell) {
            bail!("time-step check names {}, which is not a cell of the flow", check.cell);
        }
    }
    if !(flow.paths.slew > 0.0 && flow.paths.load > 0.0) {
        bail!("paths need a positive input transition and output load ({} ns, {} pF)", flow.paths.slew, flow.paths.load);
    }
    if flow.paths.points.is_empty() {
        bail!("flow {} names no points where paths are timed", flow.name);
    }
    check_inversion(&flow)?;
    let hash = crate::kit::hex(&Sha256::digest(text.as_bytes()))[..12].to_string();
    Ok((flow, hash))
}

/// Checks the inversion and baseline sections against the design's span and the flow's cells.
fn check_inversion(flow: &FlowFile) -> Result<()> {
    let (low, high) = crate::crossing::SPAN;
    let inversion = &flow.inversion;
    if inversion.flight_supplies.is_empty() {
        bail!("flow {} names no flight supplies for the worst-corner step", flow.name);
    }
    if let Some(vdd) = inversion.flight_supplies.iter().find(|v| !(low..=high).contains(*v)) {
        bail!("flight supply {vdd} V lies outside the inversion span of {low} V to {high} V");
    }
    match &inversion.brackets {
        Brackets::Every(word) if word == "all" => {}
        Brackets::Every(word) => bail!("brackets = \"{word}\" is neither \"all\" nor a list of tables"),
        Brackets::Listed(choices) => {
            if choices.is_empty() {
                bail!("flow {} lists no delay table to bracket", flow.name);
            }
            for choice in choices {
                if !flow.cells.contains(&choice.cell) {
                    bail!("bracket names {}, which is not a cell of the flow", choice.cell);
                }
                if !DELAY_KINDS.contains(&choice.kind.as_str()) {
                    bail!("bracket of {} names kind {}, which is no delay table ({})", choice.cell, choice.kind, DELAY_KINDS.join(", "));
                }
                if !ROLES.contains(&choice.entry.as_str()) {
                    bail!("bracket of {} names entry {}, which is none of {}", choice.cell, choice.entry, ROLES.join(", "));
                }
            }
        }
    }
    for corner in &inversion.corners {
        if !flow.training.joint.contains(&corner.process) {
            bail!("worst-corner supply {} V names process {}, which the flow does not train jointly ({})", corner.vdd, corner.process, flow.training.joint.join(", "));
        }
        if !(low..=high).contains(&corner.vdd) {
            bail!("worst-corner supply {} V of {} lies outside the inversion span of {low} V to {high} V", corner.vdd, corner.process);
        }
    }
    let reference = &flow.baseline.reference;
    if reference.slews.is_empty() || reference.loads.is_empty() {
        bail!("flow {} names no reference entries for the linear-scaling baseline", flow.name);
    }
    Ok(())
}

/// Corners of the limits file, then the points of the flow file, each name once; every verification point must be one of them.
pub fn read_targets(path: &Path, points: &[FlowPoint], verify: &[String]) -> Result<Vec<Target>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading corners from {}", path.display()))?;
    let limits: LimitsFile = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    if limits.corner.is_empty() {
        bail!("{} holds no corners", path.display());
    }
    let mut targets: Vec<Target> = limits
        .corner
        .into_iter()
        .map(|c| Target { name: c.name, point: Point { process: c.process, vdd: c.vdd, temp: c.temp } })
        .collect();
    for p in points {
        if targets.iter().any(|t| t.name == p.name) {
            bail!("flow point {} is named twice, or is also a corner of {}", p.name, path.display());
        }
        if !PROCESSES.contains(&p.process.as_str()) {
            bail!("flow point {} names process {}, which is none of the kit's corners ({})", p.name, p.process, PROCESSES.join(", "));
        }
        let point = Point { process: p.process.clone(), vdd: p.vdd, temp: p.temp };
        check_point(&point).with_context(|| format!("flow point {}", p.name))?;
        targets.push(Target { name: p.name.clone(), point });
    }
    for name in verify {
        if !targets.iter().any(|t| &t.name == name) {
            bail!("verification point {name} is neither a corner of {} nor a point of the flow file", path.display());
        }
    }
    Ok(targets)
}

/// Targets at a process that the flow trains, and the others, which are not predicted. A verification point must be at a trained process.
pub fn split_targets(targets: Vec<Target>, flow: &FlowFile) -> Result<(Vec<Target>, Vec<Target>)> {
    let trained = flow.processes();
    let (own, other): (Vec<Target>, Vec<Target>) = targets.into_iter().partition(|t| trained.contains(&t.point.process));
    if let Some(target) = other.iter().find(|t| flow.verify.contains(&t.name)) {
        bail!("verification point {} is at process {}, but the flow trains {}", target.name, target.point.process, trained.join(", "));
    }
    for corner in &flow.inversion.corners {
        let base = own.iter().find(|t| t.name == corner.base).with_context(|| format!("worst-corner base {} is no corner that the flow writes", corner.base))?;
        if base.point.process != corner.process {
            bail!("worst-corner base {} is at process {}, not {}", corner.base, base.point.process, corner.process);
        }
    }
    Ok((own, other))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn extrapolation_limits() {
        assert!(extrapolated(-40.001));
        assert!(!extrapolated(-40.0));
        assert!(!extrapolated(125.0));
        assert!(extrapolated(125.001));
    }

    fn at(vdd: f64, temp: f64) -> Point {
        Point { process: "tt".into(), vdd, temp }
    }

    #[test]
    fn basis_flags_only_outside_the_training_span() {
        // The sample's span, given out of order so that the ends are not the first and last points
        let training = [at(1.05, 0.0), at(1.25, -55.0), at(0.90, 70.0)];
        for inside in [at(0.90, -55.0), at(1.25, 70.0), at(1.05, 25.0)] {
            assert!(basis_flags(&training, &inside).is_empty(), "{inside:?}");
        }
        for (outside, word) in [(at(0.8999, 0.0), "0.8999 V"), (at(1.2501, 0.0), "1.2501 V"), (at(1.0, -55.001), "-55.001 C"), (at(1.0, 70.001), "70.001 C")] {
            let flags = basis_flags(&training, &outside);
            assert_eq!(flags.len(), 1, "{outside:?}");
            assert!(flags[0].contains(word) && flags[0].contains("basis extrapolation"), "{}", flags[0]);
        }
        let both = basis_flags(&training, &at(1.6, 125.0));
        assert!(both[0].contains("0.9 V to 1.25 V") && both[1].contains("-55 C to 70 C"), "{both:?}");
        assert_eq!(basis_flags(&[], &at(1.0, 25.0)), ["the model has no training points (basis extrapolation on both axes)"]);
    }

    #[test]
    fn a_supply_at_or_below_zero_is_refused() {
        assert!(check_point(&at(1e-3, 25.0)).is_ok());
        for bad in [0.0, -0.0, -1.0] {
            let err = check_point(&at(bad, 25.0)).unwrap_err().to_string();
            assert!(err.contains("at or below zero"), "{err}");
        }
        assert!(check_point(&at(f64::NAN, 25.0)).is_err());
        assert!(check_point(&at(1.2, f64::NAN)).is_err());
        assert!(check_point(&at(1.2, f64::INFINITY)).is_err());
        assert!(check_point(&at(f64::INFINITY, 25.0)).unwrap_err().to_string().contains("not a number"));
        assert!(check_point(&at(1.2, -273.15)).is_ok());
        assert!(check_point(&at(1.2, -273.16)).unwrap_err().to_string().contains("absolute zero"));
    }

    #[test]
    fn a_command_point_writes_minus_zero_as_zero() {
        // -0 C would name the deck and the library tt_1p20V_-0C and miss the cache of 0 C
        assert_eq!(command_point("tt", 1.2, -0.0).unwrap().label(), "tt_1p20V_0C");
        assert_eq!(command_point("tt", 1.2, -0.0).unwrap().temp.to_bits(), 0.0f64.to_bits());
        assert!(command_point("tt", 0.0, 25.0).is_err());
    }

    #[test]
    fn garbled_flow_fails() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("bad.toml");
        std::fs::write(&path, "name = \"x\"\nkit = ").unwrap();
        assert!(load_flow(&path).is_err());
        assert!(load_flow(&folder.path().join("missing.toml")).is_err());
    }

    const INVERSION: &str = "[inversion]\nflight_supplies = [1.0]\nbrackets = \"all\"\npaths = false\n[baseline]\nreference = { slews = [0, 3, 6], loads = [0, 3, 6] }\n";

    fn flow_text(step: &str, check: &str) -> String {
        flow_text_with(step, check, INVERSION)
    }

    fn flow_text_with(step: &str, check: &str, inversion: &str) -> String {
        format!(
            "name = \"t\"\nkit = \"ihp-sg13g2\"\nprocess = \"tt\"\ncells = [\"sg13g2_inv_2\"]\ntargets = \"l.toml\"\nverify = [\"a\"]\n\
             [training]\nvdd = [0.9, 1.0, 1.1]\ntemp = [0.0, 25.0, 50.0]\n[grid]\nbudget = 13\nrounds = 3\n[model]\nmax_order = 16\n\
             [step]\n{step}\n{check}[capacitance]\nslew = 0.1\nload = 0.02\n[paths]\nslew = 0.1\nload = 0.01\npoints = [\"a\"]\n{inversion}"
        )
    }

    #[test]
    fn garbled_inversion_sections_fail() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("f.toml");
        let rule = "steps_per_edge = 40\nreltol = 1e-4\ntrtol = 0.15";
        let load = |inversion: &str| {
            std::fs::write(&path, flow_text_with(rule, "", inversion)).unwrap();
            load_flow(&path)
        };
        let listed = |cell: &str, kind: &str, entry: &str| {
            format!("[inversion]\nflight_supplies = [1.0]\nbrackets = [{{ cell = \"{cell}\", pin = \"A\", kind = \"{kind}\", entry = \"{entry}\" }}]\npaths = false\n[baseline]\nreference = {{ slews = [0], loads = [0] }}\n")
        };

        // Good sections, with every table or one listed
        assert_eq!(load(INVERSION).unwrap().0.inversion.brackets, Brackets::Every("all".into()));
        let flow = load(&listed("sg13g2_inv_2", "cell_fall", "middle")).unwrap().0;
        let Brackets::Listed(choices) = flow.inversion.brackets else { panic!("expected a list") };
        assert_eq!((choices[0].state.as_str(), choices[0].entry.as_str()), ("none", "middle"));

        // A wrong cell, kind or role
        assert!(load(&listed("sg13g2_nand2_1", "cell_fall", "middle")).is_err());
        assert!(load(&listed("sg13g2_inv_2", "fall_transition", "middle")).is_err());
        assert!(load(&listed("sg13g2_inv_2", "cell_fall", "centre")).is_err());

        // A word other than all, no flight supply, one just past the span, and no reference entries
        assert!(load(&INVERSION.replace("\"all\"", "\"every\"")).is_err());
        assert!(load(&INVERSION.replace("[1.0]", "[]")).is_err());
        assert!(load(&INVERSION.replace("[1.0]", "[1.65]")).is_ok());
        assert!(load(&INVERSION.replace("[1.0]", "[1.6501]")).is_err());
        assert!(load(&INVERSION.replace("[1.0]", "[0.8999]")).is_err());
        assert!(load(&INVERSION.replace("slews = [0, 3, 6]", "slews = []")).is_err());

        // A missing section
        assert!(load("").is_err());
    }

    #[test]
    fn step_rule_needs_a_positive_trtol() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("f.toml");
        std::fs::write(&path, flow_text("steps_per_edge = 40\nreltol = 1e-4\ntrtol = 0.005", "")).unwrap();
        assert_eq!(load_flow(&path).unwrap().0.step.trtol, 0.005);
        std::fs::write(&path, flow_text("steps_per_edge = 1\nreltol = 1e-4\ntrtol = 0.005", "")).unwrap();
        assert_eq!(load_flow(&path).unwrap().0.step.steps_per_edge, 1.0);
        std::fs::write(&path, flow_text("steps_per_edge = 0.9\nreltol = 1e-4\ntrtol = 0.005", "")).unwrap();
        assert!(load_flow(&path).is_err());
        std::fs::write(&path, flow_text("steps_per_edge = 40\nreltol = 1e-4\ntrtol = 0", "")).unwrap();
        assert!(load_flow(&path).is_err());
        std::fs::write(&path, flow_text("steps_per_edge = 40\nreltol = 1e-4", "")).unwrap();
        assert!(load_flow(&path).is_err());
    }

    #[test]
    fn step_check_must_name_a_cell_of_the_flow() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("f.toml");
        let rule = "steps_per_edge = 40\nreltol = 1e-4\ntrtol = 0.15";
        let check = |cell: &str| format!("[[step_check]]\ncell = \"{cell}\"\nvdd = 1.05\ntemp = 60.0\nslew = 0.174\nload = 0.001\n");
        assert!(load_flow(&path).is_err(), "a missing flow file must fail");
        std::fs::write(&path, flow_text(rule, &check("sg13g2_inv_2"))).unwrap();
        assert_eq!(load_flow(&path).unwrap().0.step_check[0].temp, 60.0);
        std::fs::write(&path, flow_text(rule, &check("sg13g2_nand3_1"))).unwrap();
        assert!(load_flow(&path).is_err());
    }

    #[test]
    fn other_process_targets_are_set_apart() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("f.toml");
        std::fs::write(&path, flow_text("steps_per_edge = 40\nreltol = 1e-4\ntrtol = 0.15", "")).unwrap();
        let (flow, _) = load_flow(&path).unwrap();
        let target = |name: &str, process: &str| Target { name: name.into(), point: Point { process: process.into(), vdd: 1.2, temp: 25.0 } };
        let (own, other) = split_targets(vec![target("a", "tt"), target("s", "ss"), target("b", "tt")], &flow).unwrap();
        assert_eq!(own.iter().map(|t| t.name.as_str()).collect::<Vec<_>>(), ["a", "b"]);
        assert_eq!(other.iter().map(|t| t.name.as_str()).collect::<Vec<_>>(), ["s"]);
        assert!(split_targets(vec![target("a", "ff")], &flow).is_err());
    }

    #[test]
    fn joint_processes_are_kit_corners_named_once() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("f.toml");
        let rule = "steps_per_edge = 40\nreltol = 1e-4\ntrtol = 0.15";
        let load = |joint: &str, inversion: &str| {
            let text = flow_text_with(rule, "", inversion).replace("temp = [0.0, 25.0, 50.0]\n", &format!("temp = [0.0, 25.0, 50.0]\njoint = {joint}\n"));
            std::fs::write(&path, text).unwrap();
            load_flow(&path)
        };

        // The flow's own process first, then the joint ones
        assert_eq!(load("[\"ss\", \"ff\"]", INVERSION).unwrap().0.processes(), ["tt", "ss", "ff"]);
        assert_eq!(load("[]", INVERSION).unwrap().0.processes(), ["tt"]);

        // A made-up corner, one named twice, and the flow's own process again
        assert!(load("[\"nokit\"]", INVERSION).unwrap_err().to_string().contains("nokit"));
        assert!(load("[\"ss\", \"ss\"]", INVERSION).unwrap_err().to_string().contains("twice"));
        assert!(load("[\"tt\"]", INVERSION).is_err());

        // A worst-corner supply of a process that is not trained jointly, or outside the span
        let corner = |process: &str, vdd: &str| INVERSION.replace("paths = false\n", &format!("paths = false\ncorners = [{{ process = \"{process}\", vdd = {vdd}, base = \"s\", check = \"setup\" }}]\n"));
        assert_eq!(load("[\"ss\"]", &corner("ss", "1.0")).unwrap().0.inversion.corners[0].base, "s");
        assert!(load("[\"ss\"]", &corner("ff", "1.0")).unwrap_err().to_string().contains("does not train jointly"));
        assert!(load("[\"ss\"]", &corner("ss", "1.6501")).is_err());

        // Both ends of the span hold, and the flow's own process is no joint corner
        assert!(load("[\"ss\"]", &corner("ss", "1.65")).is_ok());
        assert!(load("[\"ss\"]", &corner("ss", "0.9")).is_ok());
        assert!(load("[\"ss\"]", &corner("ss", "0.8999")).is_err());
        assert!(load("[\"ss\"]", &corner("tt", "1.0")).unwrap_err().to_string().contains("does not train jointly"));

        // The check is read, and a missing or made-up one fails
        let hold = corner("ss", "1.0").replace("\"setup\"", "\"hold\"");
        assert_eq!(load("[\"ss\"]", &hold).unwrap().0.inversion.corners[0].check, Check::Hold);
        assert_eq!(load("[\"ss\"]", &corner("ss", "1.0")).unwrap().0.inversion.corners[0].check, Check::Setup);
        assert!(load("[\"ss\"]", &corner("ss", "1.0").replace(", check = \"setup\"", "")).is_err());
        assert!(load("[\"ss\"]", &corner("ss", "1.0").replace("\"setup\"", "\"recovery\"")).is_err());
    }

    #[test]
    fn joint_targets_are_predicted_and_their_bases_checked() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("f.toml");
        let inversion = INVERSION.replace("paths = false\n", "paths = false\ncorners = [{ process = \"ss\", vdd = 1.0, base = \"s\", check = \"setup\" }]\n");
        let text = flow_text_with("steps_per_edge = 40\nreltol = 1e-4\ntrtol = 0.15", "", &inversion).replace("temp = [0.0, 25.0, 50.0]\n", "temp = [0.0, 25.0, 50.0]\njoint = [\"ss\"]\n");
        std::fs::write(&path, text).unwrap();
        let (flow, _) = load_flow(&path).unwrap();
        let target = |name: &str, process: &str| Target { name: name.into(), point: Point { process: process.into(), vdd: 1.2, temp: 25.0 } };

        // ss is written, ff is not
        let (own, other) = split_targets(vec![target("a", "tt"), target("s", "ss"), target("f", "ff")], &flow).unwrap();
        assert_eq!(own.iter().map(|t| t.name.as_str()).collect::<Vec<_>>(), ["a", "s"]);
        assert_eq!(other.iter().map(|t| t.name.as_str()).collect::<Vec<_>>(), ["f"]);

        // A base that is missing, or at another process
        assert!(split_targets(vec![target("a", "tt")], &flow).unwrap_err().to_string().contains("base s"));
        let error = split_targets(vec![target("a", "tt"), target("s", "tt")], &flow).unwrap_err().to_string();
        assert!(error.contains("at process tt, not ss"), "{error}");
    }

    #[test]
    fn unknown_verification_point_fails() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("limits.toml");
        std::fs::write(&path, "[[corner]]\nname = \"a\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n").unwrap();
        assert_eq!(read_targets(&path, &[], &["a".into()]).unwrap().len(), 1);
        assert!(read_targets(&path, &[], &["b".into()]).is_err());
    }
}

#[cfg(test)]
mod point_tests {
    use super::*;

    fn flow_point(name: &str, process: &str, vdd: f64) -> FlowPoint {
        FlowPoint { name: name.into(), process: process.into(), vdd, temp: -55.0 }
    }

    #[test]
    fn flow_points_join_the_corners_and_may_be_verified() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("limits.toml");
        std::fs::write(&path, "[[corner]]\nname = \"a\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n").unwrap();

        println!("read_targets: slow_1p00V_m55C from the flow file is predicted and verified beside corner a");
        let targets = read_targets(&path, &[flow_point("slow_1p00V_m55C", "ss", 1.0)], &["slow_1p00V_m55C".into()]).unwrap();
        assert_eq!(targets.len(), 2);
        assert_eq!((targets[1].point.process.as_str(), targets[1].point.vdd, targets[1].point.temp), ("ss", 1.0, -55.0));

        println!("read_targets: a point that repeats a corner's name, a made-up process and a supply of zero fail");
        assert!(read_targets(&path, &[flow_point("a", "ss", 1.0)], &[]).unwrap_err().to_string().contains("named twice"));
        assert!(read_targets(&path, &[flow_point("p", "ss", 1.0), flow_point("p", "ss", 1.1)], &[]).is_err());
        assert!(read_targets(&path, &[flow_point("p", "nokit", 1.0)], &[]).unwrap_err().to_string().contains("nokit"));
        assert!(read_targets(&path, &[flow_point("p", "ss", 0.0)], &[]).is_err());
    }
}
