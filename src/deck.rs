// Deck templates and arc measurement

use crate::kit::subckt_ports;
use crate::liberty::KitHeader;
use crate::pool::{Job, Measures, Settle};
pub use crate::spice::{fill, number};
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

/// Maximum time step, reltol and truncation-error factor of every transient.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct StepRule {
    pub steps_per_edge: f64,
    pub reltol: f64,
    pub trtol: f64,
}

impl StepRule {
    pub fn refined(&self) -> StepRule {
        StepRule { steps_per_edge: self.steps_per_edge * 2.0, reltol: self.reltol / 2.0, trtol: self.trtol }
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
    pub path: String,
    pub step: StepRule,
}

pub const ATTEMPTS: usize = 4;

/// Process corners of the kit's cornerMOSlv.lib, each loaded as `mos_NAME`.
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// Time scale of an output settling into a load, generous for weak cells at cold low supply.
fn settle_scale(load: f64) -> f64 {
    0.05 + 8.0 * load
}

/// Input pulse of one attempt: a ramp up, a window, a ramp down and another window, in ns.
struct Pulse {
    start: f64,
    ramp: f64,
    window: f64,
}

impl Pulse {
    /// Pulse of an attempt, whose window doubles on each attempt after the first.
    fn new(ramp: f64, load: f64, attempt: usize) -> Pulse {
        Pulse { start: 0.05, ramp, window: (ramp + 0.1 + 4.0 * settle_scale(load)) * 2f64.powi(attempt as i32) }
    }

    fn second_edge(&self) -> f64 {
        self.start + self.ramp + self.window
    }

    fn tstop(&self) -> f64 {
        self.second_edge() + self.ramp + self.window
    }

    /// PWL source line that drives a node through the pulse.
    fn source(&self, name: &str, node: &str, vdd: f64) -> String {
        format!(
            "{name} {node} 0 pwl(0 0 {}n 0 {}n {} {}n {} {}n 0)",
            number(self.start),
            number(self.start + self.ramp),
            number(vdd),
            number(self.second_edge()),
            number(vdd),
            number(self.second_edge() + self.ramp)
        )
    }
}

impl Decks {
    pub fn load(folder: &Path, digest: String, header: KitHeader, subckts: BTreeMap<String, String>, step: StepRule) -> Result<Decks> {
        let read = |name: &str| std::fs::read_to_string(folder.join(name)).with_context(|| format!("reading deck template {name}"));
        Ok(Decks { digest, header, subckts, arc: read("arc.sp")?, truth: read("truth.sp")?, capacitance: read("capacitance.sp")?, path: read("path.sp")?, step })
    }

    pub(crate) fn subckt(&self, cell: &str) -> Result<&String> {
        self.subckts.get(cell).with_context(|| format!("no subcircuit for {cell}"))
    }

    pub(crate) fn common(&self, cell: &str, point: &Point) -> Result<BTreeMap<&'static str, String>> {
        if !PROCESSES.contains(&point.process.as_str()) {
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
    pub(crate) fn ramp(&self, slew: f64) -> f64 {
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
            let pulse = Pulse::new(ramp, load, attempt);
            let (window, second_edge, tstop) = (pulse.window, pulse.second_edge(), pulse.tstop());
            let related = &stimulus.related;
            let mut sources = vec![pulse.source(&format!("v{related}"), related, vdd)];
            sources.extend(Self::side_sources(stimulus, vdd));

            let mut fields = self.common(&stimulus.cell, point)?;
            fields.insert("related", related.clone());
            fields.insert("output", stimulus.output.clone());
            fields.insert("state", stimulus.state());
            fields.insert("reltol", format!("{:e}", step.reltol));
            fields.insert("trtol", number(step.trtol));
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
        Ok(Job { label, attempts, settle, group: true })
    }

    /// Input capacitance deck of one pin, rising and falling.
    pub fn capacitance_job(&self, stimulus: &Stimulus, point: &Point, slew: f64, load: f64) -> Result<Job> {
        let vdd = point.vdd;
        let ramp = self.ramp(slew);
        let edge = 0.02 + 2.0 * load;
        let tmax = edge.max(ramp / 8.0) / self.step.steps_per_edge;
        let mut attempts = Vec::new();
        for attempt in 0..ATTEMPTS {
            let pulse = Pulse::new(ramp, load, attempt);
            let (window, second_edge, tstop) = (pulse.window, pulse.second_edge(), pulse.tstop());
            let related = &stimulus.related;
            let mut sources = vec![pulse.source("vin", related, vdd)];
            sources.extend(Self::side_sources(stimulus, vdd));
            let mut fields = self.common(&stimulus.cell, point)?;
            fields.insert("pin", related.clone());
            fields.insert("output", stimulus.output.clone());
            fields.insert("state", stimulus.state());
            fields.insert("reltol", format!("{:e}", self.step.reltol));
            fields.insert("trtol", number(self.step.trtol));
            fields.insert("sources", sources.join("\n"));
            fields.insert("ports", self.ports(&stimulus.cell)?);
            fields.insert("load", number(load));
            fields.insert("tmax", format!("{:.6e}", tmax));
            fields.insert("tstop", number(tstop));
            fields.insert("rise_from", number(pulse.start * 0.5));
            fields.insert("rise_to", number(second_edge - 0.01 * window));
            fields.insert("fall_from", number(second_edge - 0.005 * window));
            fields.insert("fall_to", number(tstop));
            attempts.push(fill(&self.capacitance, &fields)?);
        }
        let label = format!("capacitance {} at {}", stimulus.label(), point.label());
        Ok(Job { label, attempts, settle: Vec::new(), group: true })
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
        Ok(Job { label: format!("truth table {cell} at {}", point.label()), attempts: vec![deck], settle: Vec::new(), group: true })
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

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::kit::Kit;
    use crate::liberty::read_header;
    use crate::pool::Pool;
    use std::sync::atomic::Ordering;

    pub(crate) fn kit_decks(cells: &[&str]) -> Decks {
        let kit = Kit::open("ihp-sg13g2").unwrap();
        let header = read_header(&std::fs::read_to_string(kit.liberty_path("typ_1p20V_25C")).unwrap()).unwrap();
        let subckts = cells.iter().map(|cell| (cell.to_string(), kit.subckt(cell).unwrap())).collect();
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        Decks::load(&folder, "test".into(), header, subckts, StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 }).unwrap()
    }

    pub(crate) fn typical() -> Point {
        Point { process: "tt".into(), vdd: 1.2, temp: 25.0 }
    }

    /// Falling output of a NAND under a rising related pin, every other input high.
    fn nand(cell: &str, related: &str, others: &[&str]) -> Stimulus {
        let side = others.iter().map(|pin| (pin.to_string(), true)).collect();
        Stimulus { cell: cell.into(), output: "Y".into(), related: related.into(), side, positive: false }
    }

    /// The one line of a deck that starts with a prefix.
    pub(crate) fn line<'a>(deck: &'a str, prefix: &str) -> &'a str {
        let found: Vec<&str> = deck.lines().filter(|l| l.starts_with(prefix)).collect();
        assert_eq!(found.len(), 1, "one line starting '{prefix}' expected in\n{deck}");
        found[0]
    }

    /// Corners of a pwl source as (ns, V).
    fn corners(deck: &str, prefix: &str) -> Vec<(f64, f64)> {
        let text = line(deck, prefix);
        let inner = text.split("pwl(").nth(1).unwrap().trim_end_matches(')');
        let words: Vec<&str> = inner.split_whitespace().collect();
        words.chunks(2).map(|pair| (pair[0].trim_end_matches('n').parse().unwrap(), pair[1].parse().unwrap())).collect()
    }

    pub(crate) fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    #[test]
    fn every_deck_runs_one_thread() {
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let stimulus = nand("sg13g2_nand2_1", "A", &["B"]);
        let arc = decks.arc_job(&stimulus, &typical(), 0.3, 0.01).unwrap();
        let capacitance = decks.capacitance_job(&stimulus, &typical(), 0.3, 0.01).unwrap();
        let inputs = ["A".to_string(), "B".to_string()];
        let truth = decks.truth_job("sg13g2_nand2_1", &inputs, &["Y".to_string()], &typical()).unwrap();
        for deck in arc.attempts.iter().chain(&capacitance.attempts).chain(&truth.attempts) {
            assert_eq!(line(deck, ".options num_threads"), ".options num_threads=1");
        }
    }

    #[test]
    fn arc_deck_reads_back() {
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let job = decks.arc_job(&nand("sg13g2_nand2_1", "A", &["B"]), &typical(), 0.3, 0.01).unwrap();
        assert_eq!(job.attempts.len(), ATTEMPTS);
        let deck = &job.attempts[0];

        // Check levels: 50% of 1.2 V is 0.6 V, 80% is 0.96 V and 20% is 0.24 V
        assert_eq!(line(deck, ".meas tran delay_first"), ".meas tran delay_first trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1");
        assert_eq!(line(deck, ".meas tran delay_second"), ".meas tran delay_second trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1");
        assert_eq!(line(deck, ".meas tran transition_first"), ".meas tran transition_first trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1");
        assert_eq!(line(deck, ".meas tran transition_second"), ".meas tran transition_second trig v(Y) val=0.24 rise=1 targ v(Y) val=0.96 rise=1");

        // Check stimulus: a 0.3 ns slew at 20-80% is a 0.5 ns ramp, and the window is 0.5 + 0.1 + 4 * (0.05 + 8 * 0.01) = 1.12 ns
        assert_eq!(line(deck, "vA "), "vA A 0 pwl(0 0 0.05n 0 0.55n 1.2 1.67n 1.2 2.17n 0)");
        assert_eq!(line(deck, "vB "), "vB B 0 1.2");

        // Check settling: second edge at 0.05 + 0.5 + 1.12 = 1.67 ns, stop at 1.67 + 0.5 + 1.12 = 3.29 ns, end 1% of the window earlier
        assert_eq!(line(deck, ".meas tran settle_first"), ".meas tran settle_first find v(Y) at=1.67n");
        assert_eq!(line(deck, ".meas tran settle_second"), ".meas tran settle_second find v(Y) at=3.2788n");
        assert_eq!((job.settle[0].target, job.settle[1].target), (0.0, 1.2));
        assert!(close(job.settle[0].tolerance, 0.024) && close(job.settle[1].tolerance, 0.024));

        // Check step: ramp / 8 = 0.0625 ns is above 0.02 + 2 * 0.01 = 0.04 ns, over 40 steps
        assert_eq!(line(deck, ".tran"), ".tran 1.562500e-3n 3.29n 0 1.562500e-3n");
    }

    #[test]
    fn arc_window_doubles_on_each_attempt() {
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let job = decks.arc_job(&nand("sg13g2_nand2_1", "A", &["B"]), &typical(), 0.3, 0.01).unwrap();
        for (attempt, deck) in job.attempts.iter().enumerate() {
            // Window of 1.12 ns doubled, ramp of 0.5 ns from 0.05 ns
            let window = 1.12 * f64::from(1 << attempt);
            let times: Vec<f64> = corners(deck, "vA ").iter().map(|c| c.0).collect();
            assert!(times.windows(2).all(|pair| pair[0] < pair[1]), "attempt {}: {times:?}", attempt + 1);
            assert!(close(times[3], 0.55 + window) && close(times[4], 1.05 + window), "attempt {}: {times:?}", attempt + 1);
            let stop = line(deck, ".tran").split_whitespace().nth(2).unwrap().trim_end_matches('n').parse::<f64>().unwrap();
            assert!(close(stop, 1.05 + 2.0 * window), "attempt {}: stop {stop}", attempt + 1);
        }
    }

    #[test]
    fn arc_step_follows_a_large_load() {
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let job = decks.arc_job(&nand("sg13g2_nand2_1", "A", &["B"]), &typical(), 0.0186, 0.6).unwrap();

        // Edge of 0.02 + 2 * 0.6 = 1.22 ns is above ramp / 8 = 0.031 / 8 ns, over 40 steps
        assert!(line(&job.attempts[0], ".tran").starts_with(".tran 3.050000e-2n "));
    }

    #[test]
    fn capacitance_deck_reads_back() {
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let job = decks.capacitance_job(&nand("sg13g2_nand2_1", "A", &["B"]), &typical(), 0.3, 0.01).unwrap();
        assert!(job.settle.is_empty());
        let deck = &job.attempts[0];

        // Same ramp and window as the arc deck
        assert_eq!(line(deck, "vin "), "vin A 0 pwl(0 0 0.05n 0 0.55n 1.2 1.67n 1.2 2.17n 0)");
        assert_eq!(line(deck, "vB "), "vB B 0 1.2");

        // Integrate from half the start to 1% of the window before the second edge, then from 0.5% before it to the stop
        assert_eq!(line(deck, ".meas tran charge_rise"), ".meas tran charge_rise integ i(vin) from=0.025n to=1.6588n");
        assert_eq!(line(deck, ".meas tran charge_fall"), ".meas tran charge_fall integ i(vin) from=1.6644n to=3.29n");

        // Step of 0.0625 ns over 40
        assert_eq!(line(deck, ".tran"), ".tran 1.562500e-3n 3.29n 0 1.562500e-3n");
    }

    fn arc_measures(transition_first: f64, transition_second: f64) -> Measures {
        let values = [("delay_first", 1e-10), ("delay_second", 2e-10), ("transition_first", transition_first), ("transition_second", transition_second)];
        values.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn transition_limit_is_zero() {
        let stimulus = nand("sg13g2_nand2_1", "A", &["B"]);
        assert!(arc_entry(&stimulus, &arc_measures(0.0, 3e-11)).is_err());
        assert!(arc_entry(&stimulus, &arc_measures(3e-11, 0.0)).is_err());

        // One femtosecond is 1e-6 ns and counts
        let entry = arc_entry(&stimulus, &arc_measures(1e-15, 3e-11)).unwrap();
        assert!(close(entry.fall_transition, 1e-6) && close(entry.rise_transition, 0.03));
        assert!(close(entry.cell_fall, 0.1) && close(entry.cell_rise, 0.2));
        let entry = arc_entry(&stimulus, &arc_measures(3e-11, 1e-15)).unwrap();
        assert!(close(entry.rise_transition, 1e-6));
    }

    #[test]
    fn capacitance_is_charge_over_swing() {
        // 3.6 fC and 2.4 fC over 1.2 V are 3 fF and 2 fF
        let measures: Measures = [("charge_rise".to_string(), 3.6e-15), ("charge_fall".to_string(), -2.4e-15)].into_iter().collect();
        let (rise, fall) = capacitance(&measures, 1.2).unwrap();
        assert!((rise - 0.003).abs() < 1e-12 && (fall - 0.002).abs() < 1e-12, "{rise} pF, {fall} pF");

        let zero: Measures = [("charge_rise".to_string(), 3.6e-15), ("charge_fall".to_string(), 0.0)].into_iter().collect();
        assert!(capacitance(&zero, 1.2).is_err());
        let missing: Measures = [("charge_rise".to_string(), 3.6e-15)].into_iter().collect();
        assert!(capacitance(&missing, 1.2).is_err());
    }

    #[test]
    fn unsettled_first_edge_is_run_again() {
        // nand3_1 from A with B and C high, 18.6 ps slew into 0.6 pF at 0.9 V and -55 C
        let cell = "sg13g2_nand3_1";
        let decks = kit_decks(&[cell]);
        let point = Point { process: "tt".into(), vdd: 0.9, temp: -55.0 };
        let job = decks.arc_job(&nand(cell, "A", &["B", "C"]), &point, 0.0186, 0.6).unwrap();
        let kit = Kit::open("ihp-sg13g2").unwrap();
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(build.path(), &kit.spiceinit_path(), 1, false).unwrap();

        // Window is 0.031 + 0.1 + 4 * (0.05 + 8 * 0.6) = 19.531 ns, so the second edge is at 19.612 ns, then 39.143 ns
        assert!(close(corners(&job.attempts[0], "vA ")[3].0, 19.612));
        assert!(close(corners(&job.attempts[1], "vA ")[3].0, 39.143));

        // Run attempt 1 alone: 2% of 0.9 V is 18 mV
        eprintln!("simulating {} attempt 1", job.label);
        let first = pool.run_deck(&job.attempts[0], &job.label).unwrap();
        eprintln!("attempt 1: settle_first {:.4} V, settle_second {:.4} V, delay_second {:.4} ns", first["settle_first"], first["settle_second"], first["delay_second"] * 1e9);
        assert!(first["settle_first"] > 0.018);

        // Run the job: attempt 1 again, then attempt 2
        eprintln!("simulating {} as a job", job.label);
        let runs = pool.runs.load(Ordering::Relaxed);
        let settled = pool.run_job(&job).unwrap();
        eprintln!("job: settle_first {:.6} V, settle_second {:.4} V, delay_second {:.4} ns", settled["settle_first"], settled["settle_second"], settled["delay_second"] * 1e9);
        assert_eq!(pool.runs.load(Ordering::Relaxed) - runs, 2);
        assert!(settled["settle_first"].abs() <= 0.018);
        assert!((settled["settle_second"] - 0.9).abs() <= 0.018);

        // Check that the second edge from a partly discharged output came out early
        assert!(settled["delay_second"] > first["delay_second"]);
    }
}
