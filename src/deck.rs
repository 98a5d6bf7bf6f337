// Deck templates and arc measurement

use crate::kit::subckt_ports;
use crate::liberty::KitHeader;
use crate::pool::{Job, Measures, Settle};
use crate::table::Entry;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// One operating point.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Point {
    pub fn label(&self) -> String {
        let temp = if self.temp < 0.0 { format!("m{}", -self.temp) } else { format!("{}", self.temp) };
        format!("{}_{}V_{}C", self.process, format!("{:.2}", self.vdd).replace('.', "p"), temp)
    }
}

/// The related pin of an arc toggling under one side state.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Stimulus {
    pub cell: String,
    pub output: String,
    pub related: String,
    pub side: BTreeMap<String, bool>,
    pub positive: bool,
}

impl Stimulus {
    pub fn state(&self) -> String {
        if self.side.is_empty() {
            return "none".to_string();
        }
        self.side.iter().map(|(pin, high)| format!("{pin}={}", *high as u8)).collect::<Vec<_>>().join(",")
    }

    pub fn label(&self) -> String {
        format!("{}/{}->{} [{}]", self.cell, self.related, self.output, self.state())
    }
}

/// Maximum time step and reltol of every transient.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct StepRule {
    pub steps_per_edge: f64,
    pub reltol: f64,
}

impl StepRule {
    pub fn refined(&self) -> StepRule {
        StepRule { steps_per_edge: self.steps_per_edge * 2.0, reltol: self.reltol / 2.0 }
    }
}

/// Everything that a deck needs beside its stimulus.
#[derive(Clone, Debug)]
pub struct Decks {
    pub digest: String,
    pub header: KitHeader,
    pub subckts: BTreeMap<String, String>,
    pub arc: String,
    pub truth: String,
    pub capacitance: String,
    pub step: StepRule,
}

pub const ATTEMPTS: usize = 4;

/// Fills every {name} field of a template and fails on any left over.
pub fn fill(template: &str, fields: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = template.to_string();
    for (name, value) in fields {
        out = out.replace(&format!("{{{name}}}"), value);
    }
    if let Some(start) = out.find('{') {
        let rest = &out[start..];
        let end = rest.find('}').map(|e| e + 1).unwrap_or(rest.len().min(20));
        bail!("template field {} has no value", &rest[..end]);
    }
    Ok(out)
}

/// Time scale of an output settling into a load, generous for weak cells at cold low supply.
fn settle_scale(load: f64) -> f64 {
    0.05 + 8.0 * load
}

/// Formats a number for a deck, never as an expression.
pub fn number(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    if text == "-0" { "0".to_string() } else { text }
}

impl Decks {
    pub fn load(folder: &Path, digest: String, header: KitHeader, subckts: BTreeMap<String, String>, step: StepRule) -> Result<Decks> {
        let read = |name: &str| std::fs::read_to_string(folder.join(name)).with_context(|| format!("reading deck template {name}"));
        Ok(Decks { digest, header, subckts, arc: read("arc.sp")?, truth: read("truth.sp")?, capacitance: read("capacitance.sp")?, step })
    }

    fn subckt(&self, cell: &str) -> Result<&String> {
        self.subckts.get(cell).with_context(|| format!("no subcircuit for {cell}"))
    }

    fn common(&self, cell: &str, point: &Point) -> Result<BTreeMap<&'static str, String>> {
        if !["tt", "ss", "ff", "sf", "fs"].contains(&point.process.as_str()) {
            bail!("unknown process corner {}", point.process);
        }
        let mut fields = BTreeMap::new();
        fields.insert("cell", cell.to_string());
        fields.insert("digest", self.digest.clone());
        fields.insert("process", point.process.clone());
        fields.insert("subckt", self.subckt(cell)?.trim_end().to_string());
        fields.insert("temp", number(point.temp));
        fields.insert("vdd", number(point.vdd));
        Ok(fields)
    }

    fn ports(&self, cell: &str) -> Result<String> {
        let ports = subckt_ports(self.subckt(cell)?)?;
        Ok(ports
            .iter()
            .map(|p| match p.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                other => other.to_string(),
            })
            .collect::<Vec<_>>()
            .join(" "))
    }

    /// Full input swing of a ramp whose lower-to-upper time is the slew.
    fn ramp(&self, slew: f64) -> f64 {
        let span = (self.header.slew_upper_threshold_pct_rise - self.header.slew_lower_threshold_pct_rise) / 100.0;
        slew / span
    }

    fn side_sources(stimulus: &Stimulus, vdd: f64) -> Vec<String> {
        stimulus.side.iter().map(|(pin, high)| format!("v{pin} {pin} 0 {}", number(if *high { vdd } else { 0.0 }))).collect()
    }

    /// Arc deck of one stimulus at one slew (ns) and load (pF), for each attempt.
    pub fn arc_job(&self, stimulus: &Stimulus, point: &Point, slew: f64, load: f64) -> Result<Job> {
        self.arc_job_with(stimulus, point, slew, load, self.step)
    }

    pub fn arc_job_with(&self, stimulus: &Stimulus, point: &Point, slew: f64, load: f64, step: StepRule) -> Result<Job> {
        if !(slew > 0.0 && load > 0.0) {
            bail!("slew and load must be positive ({slew} ns, {load} pF)");
        }
        let header = &self.header;
        let vdd = point.vdd;
        let ramp = self.ramp(slew);
        let edge = 0.02 + 2.0 * load;
        let tmax = edge.max(ramp / 8.0) / step.steps_per_edge;
        let (first, second) = if stimulus.positive { ("rise", "fall") } else { ("fall", "rise") };
        let level = |pct: f64| number(vdd * pct / 100.0);
        let (rise_from, rise_to) = (level(header.slew_lower_threshold_pct_rise), level(header.slew_upper_threshold_pct_rise));
        let (fall_from, fall_to) = (level(header.slew_upper_threshold_pct_fall), level(header.slew_lower_threshold_pct_fall));
        let edges = |sense: &str| if sense == "rise" { (rise_from.clone(), rise_to.clone()) } else { (fall_from.clone(), fall_to.clone()) };
        let output_level = |sense: &str| if sense == "rise" { level(header.output_threshold_pct_rise) } else { level(header.output_threshold_pct_fall) };

        let mut attempts = Vec::new();
        for attempt in 0..ATTEMPTS {
            let window = (ramp + 0.1 + 4.0 * settle_scale(load)) * 2f64.powi(attempt as i32);
            let start = 0.05;
            let second_edge = start + ramp + window;
            let tstop = second_edge + ramp + window;
            let related = &stimulus.related;
            let mut sources = vec![format!(
                "v{related} {related} 0 pwl(0 0 {}n 0 {}n {} {}n {} {}n 0)",
                number(start),
                number(start + ramp),
                number(vdd),
                number(second_edge),
                number(vdd),
                number(second_edge + ramp)
            )];
            sources.extend(Self::side_sources(stimulus, vdd));

            let mut fields = self.common(&stimulus.cell, point)?;
            fields.insert("related", related.clone());
            fields.insert("output", stimulus.output.clone());
            fields.insert("state", stimulus.state());
            fields.insert("reltol", format!("{:e}", step.reltol));
            fields.insert("sources", sources.join("\n"));
            fields.insert("ports", self.ports(&stimulus.cell)?);
            fields.insert("load", number(load));
            fields.insert("tmax", format!("{:.6e}", tmax));
            fields.insert("tstop", number(tstop));
            fields.insert("second_edge", number(second_edge));
            fields.insert("settle_end", number(tstop - 0.01 * window));
            fields.insert("input_rise", level(header.input_threshold_pct_rise));
            fields.insert("input_fall", level(header.input_threshold_pct_fall));
            fields.insert("output_first", output_level(first));
            fields.insert("output_second", output_level(second));
            fields.insert("first", first.to_string());
            fields.insert("second", second.to_string());
            fields.insert("first_from", edges(first).0);
            fields.insert("first_to", edges(first).1);
            fields.insert("second_from", edges(second).0);
            fields.insert("second_to", edges(second).1);
            attempts.push(fill(&self.arc, &fields)?);
        }

        let rail = |sense: &str| if sense == "rise" { vdd } else { 0.0 };
        let settle = vec![
            Settle { name: "settle_first".into(), target: rail(first), tolerance: 0.02 * vdd },
            Settle { name: "settle_second".into(), target: rail(second), tolerance: 0.02 * vdd },
        ];
        let label = format!("{} at {} slew {} load {}", stimulus.label(), point.label(), number(slew), number(load));
        Ok(Job { label, attempts, settle })
    }

    /// Input capacitance deck of one pin, rising and falling.
    pub fn capacitance_job(&self, stimulus: &Stimulus, point: &Point, slew: f64, load: f64) -> Result<Job> {
        let vdd = point.vdd;
        let ramp = self.ramp(slew);
        let edge = 0.02 + 2.0 * load;
        let tmax = edge.max(ramp / 8.0) / self.step.steps_per_edge;
        let mut attempts = Vec::new();
        for attempt in 0..ATTEMPTS {
            let window = (ramp + 0.1 + 4.0 * settle_scale(load)) * 2f64.powi(attempt as i32);
            let start = 0.05;
            let second_edge = start + ramp + window;
            let tstop = second_edge + ramp + window;
            let related = &stimulus.related;
            let mut sources = vec![format!(
                "vin {related} 0 pwl(0 0 {}n 0 {}n {} {}n {} {}n 0)",
                number(start),
                number(start + ramp),
                number(vdd),
                number(second_edge),
                number(vdd),
                number(second_edge + ramp)
            )];
            sources.extend(Self::side_sources(stimulus, vdd));
            let mut fields = self.common(&stimulus.cell, point)?;
            fields.insert("pin", related.clone());
            fields.insert("output", stimulus.output.clone());
            fields.insert("state", stimulus.state());
            fields.insert("reltol", format!("{:e}", self.step.reltol));
            fields.insert("sources", sources.join("\n"));
            fields.insert("ports", self.ports(&stimulus.cell)?);
            fields.insert("load", number(load));
            fields.insert("tmax", format!("{:.6e}", tmax));
            fields.insert("tstop", number(tstop));
            fields.insert("rise_from", number(start * 0.5));
            fields.insert("rise_to", number(second_edge - 0.01 * window));
            fields.insert("fall_from", number(second_edge - 0.005 * window));
            fields.insert("fall_to", number(tstop));
            attempts.push(fill(&self.capacitance, &fields)?);
        }
        let label = format!("capacitance {} at {}", stimulus.label(), point.label());
        Ok(Job { label, attempts, settle: Vec::new() })
    }

    /// DC deck that holds one copy of the cell for every input vector.
    pub fn truth_job(&self, cell: &str, inputs: &[String], outputs: &[String], point: &Point) -> Result<Job> {
        let ports = subckt_ports(self.subckt(cell)?)?;
        let mut instances = Vec::new();
        let mut measures = Vec::new();
        for vector in 0..(1usize << inputs.len()) {
            let node = |pin: &str| match pin {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                other => format!("{other}_{vector}"),
            };
            for (bit, pin) in inputs.iter().enumerate() {
                let high = vector >> (inputs.len() - 1 - bit) & 1 == 1;
                instances.push(format!("v{pin}_{vector} {pin}_{vector} 0 {}", number(if high { point.vdd } else { 0.0 })));
            }
            instances.push(format!("x{vector} {} {cell}", ports.iter().map(|p| node(p)).collect::<Vec<_>>().join(" ")));
            for output in outputs {
                measures.push(format!(".meas tran {output}_{vector} find v({output}_{vector}) at=1n"));
            }
        }
        let mut fields = self.common(cell, point)?;
        fields.insert("instances", instances.join("\n"));
        fields.insert("measures", measures.join("\n"));
        let deck = fill(&self.truth, &fields)?;
        Ok(Job { label: format!("truth table {cell} at {}", point.label()), attempts: vec![deck], settle: Vec::new() })
    }
}

/// The four table values of one arc deck, in ns.
pub fn arc_entry(stimulus: &Stimulus, measures: &Measures) -> Result<Entry> {
    let get = |name: &str| measures.get(name).copied().with_context(|| format!("measurement {name} is missing"));
    let (delay_first, delay_second) = (get("delay_first")? * 1e9, get("delay_second")? * 1e9);
    let (transition_first, transition_second) = (get("transition_first")? * 1e9, get("transition_second")? * 1e9);
    if transition_first <= 0.0 || transition_second <= 0.0 {
        bail!("{}: a transition is not positive ({transition_first} ns, {transition_second} ns)", stimulus.label());
    }
    Ok(if stimulus.positive {
        Entry { cell_rise: delay_first, rise_transition: transition_first, cell_fall: delay_second, fall_transition: transition_second }
    } else {
        Entry { cell_fall: delay_first, fall_transition: transition_first, cell_rise: delay_second, rise_transition: transition_second }
    })
}

/// Rise and fall input capacitance in pF, as charge over swing.
pub fn capacitance(measures: &Measures, vdd: f64) -> Result<(f64, f64)> {
    let get = |name: &str| measures.get(name).copied().with_context(|| format!("measurement {name} is missing"));
    let rise = get("charge_rise")?.abs() / vdd * 1e12;
    let fall = get("charge_fall")?.abs() / vdd * 1e12;
    if !(rise > 0.0 && fall > 0.0) {
        bail!("input capacitance is not positive ({rise} pF, {fall} pF)");
    }
    Ok((rise, fall))
}
