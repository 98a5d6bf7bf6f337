// Path decks

use crate::deck::{ATTEMPTS, Decks, Point, StepRule, fill, number};
use crate::kit::subckt_ports;
use crate::pool::{Job, Settle};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// A netlist to simulate along one path, with the nets of its path in order.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PathCircuit {
    pub name: String,
    pub path: String,
    pub cells: Vec<String>,
    pub instances: Vec<String>,
    pub levels: Vec<(String, bool)>,
    pub loads: Vec<(String, f64)>,
    pub nets: Vec<(String, bool)>,
    pub both_edges: bool,
}

impl Decks {
    /// Instance line of one cell, with its ports in the subcircuit's order.
    pub fn instance(&self, name: &str, cell: &str, nodes: &BTreeMap<String, String>) -> Result<String> {
        let ports = subckt_ports(self.subckt(cell)?)?;
        let mut words = vec![format!("x{name}")];
        for port in &ports {
            words.push(match port.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                other => nodes.get(other).with_context(|| format!("instance {name} ({cell}) leaves port {other} unconnected"))?.clone(),
            });
        }
        for pin in nodes.keys() {
            if !ports.contains(pin) {
                bail!("instance {name} connects pin {pin}, which {cell} does not have");
            }
        }
        words.push(cell.to_string());
        Ok(words.join(" "))
    }

    /// Path deck for each attempt: the first net driven by a ramp of the slew (ns), and the last measured.
    ///
    /// The first net's edge starts the path, and with both_edges the deck drives it back and
    /// measures the second edge too. Every net of the path must cross its output threshold in its
    /// own direction, or the run fails. The window of the first attempt is four times the expected
    /// delay, and the step follows the fastest edge on the path.
    pub fn path_job(&self, circuit: &PathCircuit, point: &Point, slew: f64, expected: f64, fastest: f64, step: StepRule) -> Result<Job> {
        if !(slew > 0.0 && expected > 0.0 && fastest > 0.0) {
            bail!("{}: slew, expected delay and fastest slew must be positive ({slew}, {expected}, {fastest} ns)", circuit.name);
        }
        if circuit.nets.len() < 2 {
            bail!("{}: a path needs a start and an end net", circuit.name);
        }
        let header = &self.header;
        let vdd = point.vdd;
        let level = |pct: f64| number(vdd * pct / 100.0);
        let input_level = |rise: bool| level(if rise { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall });
        let output_level = |rise: bool| level(if rise { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall });
        let sense = |rise: bool| if rise { "rise" } else { "fall" };
        let rail = |high: bool| if high { vdd } else { 0.0 };
        let ramp = self.ramp(slew);
        let tmax = self.ramp(fastest).max(0.02) / step.steps_per_edge;
        let (start, start_rise) = circuit.nets[0].clone();
        let (end, end_rise) = circuit.nets.last().unwrap().clone();

        // Subcircuits once each
        let mut cells = circuit.cells.clone();
        cells.sort();
        cells.dedup();
        if cells.is_empty() {
            bail!("{}: the path has no cells", circuit.name);
        }
        let subckts: Vec<String> = cells.iter().map(|c| self.subckt(c).map(|s| s.trim_end().to_string())).collect::<Result<_>>()?;

        let mut attempts = Vec::new();
        for attempt in 0..ATTEMPTS {
            let window = (ramp + 0.1 + 4.0 * expected) * 2f64.powi(attempt as i32);
            let begin = 0.05;
            let second_edge = begin + ramp + window;
            let tstop = if circuit.both_edges { second_edge + ramp + window } else { second_edge };

            // Sources
            let (low, high) = (rail(!start_rise), rail(start_rise));
            let mut corners = vec![(0.0, low), (begin, low), (begin + ramp, high)];
            if circuit.both_edges {
                corners.push((second_edge, high));
                corners.push((second_edge + ramp, low));
            }
            let time = |t: f64| if t == 0.0 { "0".to_string() } else { format!("{}n", number(t)) };
            let pwl: Vec<String> = corners.iter().map(|(t, v)| format!("{} {}", time(*t), number(*v))).collect();
            let mut sources = vec![format!("vstart {start} 0 pwl({})", pwl.join(" "))];
            sources.extend(circuit.levels.iter().map(|(node, high)| format!("vlevel_{node} {node} 0 {}", number(rail(*high)))));

            // Measurements
            let last = if circuit.both_edges { "1" } else { "last" };
            let mut measures = vec![format!(
                ".meas tran delay_first trig v({start}) val={} {}=1 targ v({end}) val={} {}={last}",
                input_level(start_rise),
                sense(start_rise),
                output_level(end_rise),
                sense(end_rise)
            )];
            for (i, (net, rise)) in circuit.nets.iter().enumerate().skip(1) {
                measures.push(format!(".meas tran net{i} when v({net})={} {}={last}", output_level(*rise), sense(*rise)));
            }
            measures.push(format!(".meas tran settle_first find v({end}) at={}n", number(second_edge - 0.01 * window)));
            if circuit.both_edges {
                measures.push(format!(
                    ".meas tran delay_second trig v({start}) val={} {}=1 targ v({end}) val={} {}=1",
                    input_level(!start_rise),
                    sense(!start_rise),
                    output_level(!end_rise),
                    sense(!end_rise)
                ));
                for (i, (net, rise)) in circuit.nets.iter().enumerate().skip(1) {
                    measures.push(format!(".meas tran net{i}_second when v({net})={} {}=1", output_level(!*rise), sense(!*rise)));
                }
                measures.push(format!(".meas tran settle_second find v({end}) at={}n", number(tstop - 0.01 * window)));
            }

            // Take the point's fields as the arc decks do, and list every subcircuit in place of one
            let mut fields = self.common(&cells[0], point)?;
            fields.insert("name", circuit.name.clone());
            fields.insert("path", circuit.path.clone());
            fields.insert("subckts", subckts.join("\n"));
            fields.insert("reltol", format!("{:e}", step.reltol));
            fields.insert("trtol", number(step.trtol));
            fields.insert("sources", sources.join("\n"));
            fields.insert("instances", circuit.instances.join("\n"));
            fields.insert("loads", circuit.loads.iter().enumerate().map(|(i, (node, load))| format!("cload{i} {node} 0 {}p", number(*load))).collect::<Vec<_>>().join("\n"));
            fields.insert("saves", circuit.nets.iter().map(|(net, _)| format!("v({net})")).collect::<Vec<_>>().join(" "));
            fields.insert("tmax", format!("{:.6e}", tmax));
            fields.insert("tstop", number(tstop));
            fields.insert("measures", measures.join("\n"));
            attempts.push(fill(&self.path, &fields)?);
        }

        let mut settle = vec![Settle { name: "settle_first".into(), target: rail(end_rise), tolerance: 0.02 * vdd }];
        if circuit.both_edges {
            settle.push(Settle { name: "settle_second".into(), target: rail(!end_rise), tolerance: 0.02 * vdd });
        }
        Ok(Job { label: format!("{} at {}", circuit.name, point.label()), attempts, settle, group: false })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::tests::{close, kit_decks, line, typical};

    fn path_circuit(both_edges: bool, start_rise: bool) -> PathCircuit {
        let nodes = |a: &str, y: &str| BTreeMap::from([("A".to_string(), a.to_string()), ("B".to_string(), "vdd".to_string()), ("Y".to_string(), y.to_string())]);
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        PathCircuit {
            name: "chain test".into(),
            path: "in ^ u1/A ^ u1/Y v".into(),
            cells: vec!["sg13g2_nand2_1".into(), "sg13g2_nand2_1".into()],
            instances: vec![decks.instance("u1", "sg13g2_nand2_1", &nodes("in", "n1")).unwrap(), decks.instance("u2", "sg13g2_nand2_1", &nodes("n1", "out")).unwrap()],
            levels: vec![("side".into(), false)],
            loads: vec![("out".into(), 0.01)],
            nets: vec![("in".into(), start_rise), ("n1".into(), !start_rise), ("out".into(), start_rise)],
            both_edges,
        }
    }

    #[test]
    fn instance_follows_the_subcircuit_ports() {
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let nodes = BTreeMap::from([("A".to_string(), "in".to_string()), ("B".to_string(), "vdd".to_string()), ("Y".to_string(), "n1".to_string())]);

        // Check order: the kit's subcircuit is Y A B VDD VSS
        assert_eq!(decks.instance("u1", "sg13g2_nand2_1", &nodes).unwrap(), "xu1 n1 in vdd vdd vss sg13g2_nand2_1");
        let mut missing = nodes.clone();
        missing.remove("B");
        assert!(decks.instance("u1", "sg13g2_nand2_1", &missing).is_err());
        let mut extra = nodes.clone();
        extra.insert("C".into(), "x".into());
        assert!(decks.instance("u1", "sg13g2_nand2_1", &extra).is_err());
    }

    #[test]
    fn path_deck_reads_back() {
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let job = decks.path_job(&path_circuit(true, true), &typical(), 0.3, 0.2, 0.06, decks.step).unwrap();
        assert_eq!(job.attempts.len(), ATTEMPTS);
        let deck = &job.attempts[0];

        // Check the drive: a 0.3 ns slew is a 0.5 ns ramp, and the window is 0.5 + 0.1 + 4 * 0.2 = 1.4 ns
        assert_eq!(line(deck, "vstart "), "vstart in 0 pwl(0 0 0.05n 0 0.55n 1.2 1.95n 1.2 2.45n 0)");
        assert_eq!(line(deck, "vlevel_side "), "vlevel_side side 0 0");
        assert_eq!(line(deck, "cload0 "), "cload0 out 0 0.01p");
        assert_eq!(deck.matches(".subckt sg13g2_nand2_1").count(), 1);

        // Check that each cell is an instance of its own, never one subcircuit with m=
        let instances: Vec<&str> = deck.lines().filter(|l| l.starts_with("xu")).collect();
        assert_eq!(instances, ["xu1 n1 in vdd vdd vss sg13g2_nand2_1", "xu2 out n1 vdd vdd vss sg13g2_nand2_1"]);

        // Check the step: the fastest 0.06 ns slew is a 0.1 ns edge, over 40 steps
        assert_eq!(line(deck, ".tran"), ".tran 2.500000e-3n 3.85n 0 2.500000e-3n");

        // Check the measurements at 50% of 1.2 V, each net in its own direction
        assert_eq!(line(deck, ".meas tran delay_first"), ".meas tran delay_first trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1");
        assert_eq!(line(deck, ".meas tran net1 "), ".meas tran net1 when v(n1)=0.6 fall=1");
        assert_eq!(line(deck, ".meas tran net2 "), ".meas tran net2 when v(out)=0.6 rise=1");
        assert_eq!(line(deck, ".meas tran settle_first"), ".meas tran settle_first find v(out) at=1.936n");
        assert_eq!(line(deck, ".meas tran delay_second"), ".meas tran delay_second trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1");
        assert_eq!(line(deck, ".meas tran net1_second"), ".meas tran net1_second when v(n1)=0.6 rise=1");
        assert_eq!(line(deck, ".meas tran net2_second"), ".meas tran net2_second when v(out)=0.6 fall=1");
        assert_eq!(line(deck, ".meas tran settle_second"), ".meas tran settle_second find v(out) at=3.836n");
        assert_eq!((job.settle[0].target, job.settle[1].target), (1.2, 0.0));

        // Check one falling edge, measured at its last crossing
        let job = decks.path_job(&path_circuit(false, false), &typical(), 0.3, 0.2, 0.06, decks.step).unwrap();
        let deck = &job.attempts[0];
        assert_eq!(line(deck, "vstart "), "vstart in 0 pwl(0 1.2 0.05n 1.2 0.55n 0)");
        assert_eq!(line(deck, ".meas tran delay_first"), ".meas tran delay_first trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=last");
        assert_eq!(line(deck, ".meas tran net1 "), ".meas tran net1 when v(n1)=0.6 rise=last");
        assert!(!deck.contains("delay_second") && !deck.contains("_second when"));
        assert_eq!(job.settle.len(), 1);
        assert_eq!(job.settle[0].target, 0.0);

        // Check the second attempt's window doubles to 2.8 ns, so one edge stops at 0.05 + 0.5 + 2.8 = 3.35 ns
        assert!(job.attempts[1].contains(".tran 2.500000e-3n 3.35n "), "{}", job.attempts[1]);
        assert!(decks.path_job(&path_circuit(false, false), &typical(), 0.0, 0.2, 0.06, decks.step).is_err());
    }

    #[test]
    fn path_deck_needs_two_nets() {
        println!("path_job refuses a path of one net");
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let mut circuit = path_circuit(false, true);
        circuit.nets.truncate(1);
        assert!(decks.path_job(&circuit, &typical(), 0.3, 0.2, 0.06, decks.step).is_err());
    }

    #[test]
    fn path_deck_of_two_nets_runs_from_start_to_end() {
        println!("path_job takes a path of exactly two nets, in rising and n1 falling");
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let mut circuit = path_circuit(false, true);
        circuit.nets.truncate(2);
        let job = decks.path_job(&circuit, &typical(), 0.3, 0.2, 0.06, decks.step).unwrap();
        let deck = &job.attempts[0];

        // One edge, so the end net is measured at its last crossing of 50% of 1.2 V
        assert_eq!(line(deck, ".meas tran delay_first"), ".meas tran delay_first trig v(in) val=0.6 rise=1 targ v(n1) val=0.6 fall=last");
        assert_eq!(line(deck, ".meas tran net1 "), ".meas tran net1 when v(n1)=0.6 fall=last");
        assert!(!deck.contains(".meas tran net2 "));
        assert_eq!(job.settle[0].target, 0.0);
    }

    #[test]
    fn path_levels_come_from_their_own_thresholds() {
        println!("path_job with input thresholds of 40% rising and 60% falling, output thresholds of 30% and 70%");
        let mut decks = kit_decks(&["sg13g2_nand2_1"]);
        decks.header.input_threshold_pct_rise = 40.0;
        decks.header.input_threshold_pct_fall = 60.0;
        decks.header.output_threshold_pct_rise = 30.0;
        decks.header.output_threshold_pct_fall = 70.0;
        let job = decks.path_job(&path_circuit(true, true), &typical(), 0.3, 0.2, 0.06, decks.step).unwrap();
        let deck = &job.attempts[0];

        // Of 1.2 V, 40% is 0.48 V, 60% is 0.72 V, 30% is 0.36 V and 70% is 0.84 V
        assert_eq!(line(deck, ".meas tran delay_first"), ".meas tran delay_first trig v(in) val=0.48 rise=1 targ v(out) val=0.36 rise=1");
        assert_eq!(line(deck, ".meas tran net1 "), ".meas tran net1 when v(n1)=0.84 fall=1");
        assert_eq!(line(deck, ".meas tran delay_second"), ".meas tran delay_second trig v(in) val=0.72 fall=1 targ v(out) val=0.84 fall=1");
    }

    #[test]
    fn path_step_has_a_floor_of_twenty_picoseconds() {
        println!("path_job with a fastest slew of 6 ps, whose 10 ps edge is raised to 20 ps");
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let job = decks.path_job(&path_circuit(false, true), &typical(), 0.3, 0.2, 0.006, decks.step).unwrap();

        // 0.006 / 0.6 = 0.01 ns is below 0.02 ns, and 0.02 / 40 = 5e-4 ns
        assert!(line(&job.attempts[0], ".tran").starts_with(".tran 5.000000e-4n "), "{}", job.attempts[0]);
    }

    #[test]
    fn path_deck_holds_each_subcircuit_once() {
        println!("path_job with cells nand2, inv and nand2 writes one subcircuit of each");
        let decks = kit_decks(&["sg13g2_nand2_1", "sg13g2_inv_2"]);
        let mut circuit = path_circuit(false, true);
        circuit.cells = vec!["sg13g2_nand2_1".into(), "sg13g2_inv_2".into(), "sg13g2_nand2_1".into()];
        let job = decks.path_job(&circuit, &typical(), 0.3, 0.2, 0.06, decks.step).unwrap();
        assert_eq!(job.attempts[0].matches(".subckt sg13g2_nand2_1").count(), 1);
        assert_eq!(job.attempts[0].matches(".subckt sg13g2_inv_2").count(), 1);
    }

    #[test]
    fn path_settles_within_two_percent_of_the_supply() {
        println!("path_job settles both edges within 2% of 1.2 V");
        let decks = kit_decks(&["sg13g2_nand2_1"]);
        let job = decks.path_job(&path_circuit(true, true), &typical(), 0.3, 0.2, 0.06, decks.step).unwrap();

        // 0.02 * 1.2 = 0.024 V
        assert!(close(job.settle[0].tolerance, 0.024) && close(job.settle[1].tolerance, 0.024));
    }
}
