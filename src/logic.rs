// Cell logic, arcs and default tables

use crate::deck::{Point, Stimulus};
use crate::pool::Measures;
use crate::table::{Entry, Grid};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Output value of every input vector, read from the truth-table run.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub output: String,
    pub rows: Vec<bool>,
}

impl TruthTable {
    pub fn from_run(inputs: &[String], output: &str, measures: &Measures, vdd: f64) -> Result<TruthTable> {
        let mut rows = Vec::new();
        for vector in 0..(1usize << inputs.len()) {
            let name = format!("{}_{vector}", output.to_ascii_lowercase());
            let value = *measures.get(&name).with_context(|| format!("truth table value {name} is missing"))?;
            rows.push(if value > 0.9 * vdd {
                true
            } else if value < 0.1 * vdd {
                false
            } else {
                bail!("output {output} at vector {vector} sits at {value:.3} V, between the rails");
            });
        }
        Ok(TruthTable { inputs: inputs.to_vec(), output: output.to_string(), rows })
    }

    fn bit(&self, vector: usize, input: usize) -> bool {
        vector >> (self.inputs.len() - 1 - input) & 1 == 1
    }

    /// Sum of products from the prime implicants, the essential ones first and the rest covered greedily.
    pub fn function(&self) -> String {
        let n = self.inputs.len();
        let ones: Vec<usize> = (0..self.rows.len()).filter(|v| self.rows[*v]).collect();
        if ones.is_empty() {
            return "0".to_string();
        }
        if ones.len() == self.rows.len() {
            return "1".to_string();
        }
        // implicants as (value, mask of free inputs)
        let mut current: Vec<(usize, usize)> = ones.iter().map(|v| (*v, 0)).collect();
        let mut primes: Vec<(usize, usize)> = Vec::new();
        while !current.is_empty() {
            let mut next = Vec::new();
            let mut used = vec![false; current.len()];
            for i in 0..current.len() {
                for j in i + 1..current.len() {
                    let (a, b) = (current[i], current[j]);
                    let differ = a.0 ^ b.0;
                    if a.1 == b.1 && differ.count_ones() == 1 {
                        used[i] = true;
                        used[j] = true;
                        let merged = (a.0 & !differ, a.1 | differ);
                        if !next.contains(&merged) {
                            next.push(merged);
                        }
                    }
                }
            }
            for (i, implicant) in current.iter().enumerate() {
                if !used[i] && !primes.contains(implicant) {
                    primes.push(*implicant);
                }
            }
            current = next;
        }
        let covers = |p: (usize, usize), v: usize| (v & !p.1) == p.0;

        // Take the essential prime implicants
        let mut chosen: Vec<(usize, usize)> = Vec::new();
        for v in &ones {
            let covering: Vec<&(usize, usize)> = primes.iter().filter(|p| covers(**p, *v)).collect();
            if covering.len() == 1 && !chosen.contains(covering[0]) {
                chosen.push(*covering[0]);
            }
        }

        // Cover the rest greedily
        let mut left: Vec<usize> = ones.iter().copied().filter(|v| !chosen.iter().any(|p| covers(*p, *v))).collect();
        while !left.is_empty() {
            let best = *primes.iter().max_by_key(|p| (left.iter().filter(|v| covers(**p, **v)).count(), p.1.count_ones())).unwrap();
            left.retain(|v| !covers(best, *v));
            chosen.push(best);
        }
        let mut terms: Vec<String> = chosen
            .iter()
            .map(|(value, mask)| {
                let literals: Vec<String> = (0..n)
                    .filter(|i| mask >> (n - 1 - i) & 1 == 0)
                    .map(|i| if value >> (n - 1 - i) & 1 == 1 { self.inputs[i].clone() } else { format!("!{}", self.inputs[i]) })
                    .collect();
                literals.join("&")
            })
            .collect();
        terms.sort();
        if terms.len() == 1 {
            return terms[0].clone();
        }
        terms.iter().map(|t| if t.contains('&') { format!("({t})") } else { t.clone() }).collect::<Vec<_>>().join("|")
    }

    /// Every side state under which a related pin toggles the output.
    pub fn stimuli(&self, cell: &str) -> Vec<Stimulus> {
        let mut out = Vec::new();
        for (pin, name) in self.inputs.iter().enumerate() {
            for vector in 0..self.rows.len() {
                if self.bit(vector, pin) {
                    continue;
                }
                let raised = vector | 1 << (self.inputs.len() - 1 - pin);
                if self.rows[vector] == self.rows[raised] {
                    continue;
                }
                let side: BTreeMap<String, bool> =
                    (0..self.inputs.len()).filter(|i| *i != pin).map(|i| (self.inputs[i].clone(), self.bit(vector, i))).collect();
                out.push(Stimulus { cell: cell.to_string(), output: self.output.clone(), related: name.clone(), side, positive: self.rows[raised] });
            }
        }
        out
    }
}

/// Default arc value at one entry: each of the four quantities is the largest over the side states.
///
/// Delay and transition are taken on their own, so the table stays continuous where two states'
/// delays cross. A NaN in any state gives NaN, so that a garbled member never reads as met.
pub fn largest(entries: &[Entry]) -> Result<Entry> {
    let first = *entries.first().context("a default arc needs at least one side state")?;
    let pick = |a: f64, b: f64| if a.is_nan() || b.is_nan() { f64::NAN } else { a.max(b) };
    // The fold starts from the first state and meets it again, which leaves it unchanged
    Ok(entries.iter().fold(first, |out, entry| Entry {
        cell_rise: pick(out.cell_rise, entry.cell_rise),
        cell_fall: pick(out.cell_fall, entry.cell_fall),
        rise_transition: pick(out.rise_transition, entry.rise_transition),
        fall_transition: pick(out.fall_transition, entry.fall_transition),
    }))
}

/// `largest` at every position of the members' value lists, which must be equally long.
pub fn largest_each(members: &[&[Entry]]) -> Result<Vec<Entry>> {
    let first = members.first().context("a default arc needs at least one side state")?;
    for (n, values) in members.iter().enumerate() {
        if values.len() != first.len() {
            bail!("side state {n} of a default arc has {} values where the first has {}", values.len(), first.len());
        }
    }
    (0..first.len()).map(|e| largest(&members.iter().map(|values| values[e]).collect::<Vec<_>>())).collect()
}

/// Tables of a default arc: `largest` at every entry of the members' common grid.
pub fn default_table(members: &[(&Grid, &[Entry])]) -> Result<Vec<Entry>> {
    let (grid, _) = members.first().context("a default arc needs at least one side state")?;
    for (n, (other, values)) in members.iter().enumerate() {
        if other != grid {
            bail!("side state {n} of a default arc has a {}x{} grid where the first has {}x{}, so the tables cannot be merged", other.slews.len(), other.loads.len(), grid.slews.len(), grid.loads.len());
        }
        if values.len() != grid.entries() {
            bail!("side state {n} of a default arc has {} values for {} grid entries", values.len(), grid.entries());
        }
    }
    largest_each(&members.iter().map(|(_, values)| *values).collect::<Vec<_>>())
}

/// Liberty timing_sense of a set of stimuli of one related pin.
pub fn timing_sense(stimuli: &[&Stimulus]) -> &'static str {
    if stimuli.iter().all(|s| s.positive) {
        "positive_unate"
    } else if stimuli.iter().all(|s| !s.positive) {
        "negative_unate"
    } else {
        "non_unate"
    }
}

/// The point at which truth tables are run.
pub fn truth_point() -> Point {
    Point { process: "tt".into(), vdd: 1.2, temp: 25.0 }
}

/// One arc as the Liberty writer puts it out: a stimulus of its own, or the default over several.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct WrittenArc {
    pub cell: String,
    pub pin: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub members: Vec<usize>,
}

impl WrittenArc {
    /// Name of the arc in pending keys: CELL/PIN for a pin's only arc, else CELL/PIN/WHEN or CELL/PIN/default.
    pub fn key(&self) -> String {
        match (&self.when, self.members.len()) {
            (Some(when), _) => format!("{}/{}/{when}", self.cell, self.pin),
            (None, 1) => format!("{}/{}", self.cell, self.pin),
            (None, _) => format!("{}/{}/default", self.cell, self.pin),
        }
    }
}

/// Liberty `when` string of a side state.
pub fn when_of(stimulus: &Stimulus) -> String {
    stimulus.side.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

/// SDF condition of a side state, written as the kit writes it (A1 == 1'b1 && A2 == 1'b0).
pub fn sdf_cond_of(stimulus: &Stimulus) -> String {
    stimulus.side.iter().map(|(pin, high)| format!("{pin} == 1'b{}", *high as u8)).collect::<Vec<_>>().join(" && ")
}

/// Arcs of a stimulus list: arc i is stimulus i, and the defaults of pins with several states follow.
pub fn written_arcs(stimuli: &[Stimulus]) -> Vec<WrittenArc> {
    let members = |s: &Stimulus| -> Vec<usize> { (0..stimuli.len()).filter(|t| stimuli[*t].cell == s.cell && stimuli[*t].related == s.related).collect() };
    let mut arcs: Vec<WrittenArc> = stimuli
        .iter()
        .enumerate()
        .map(|(i, s)| {
            let shared = members(s).len() > 1;
            WrittenArc { cell: s.cell.clone(), pin: s.related.clone(), when: shared.then(|| when_of(s)), sdf_cond: shared.then(|| sdf_cond_of(s)), members: vec![i] }
        })
        .collect();
    for (i, s) in stimuli.iter().enumerate() {
        let group = members(s);
        if group.len() > 1 && group[0] == i {
            arcs.push(WrittenArc { cell: s.cell.clone(), pin: s.related.clone(), when: None, sdf_cond: None, members: group });
        }
    }
    arcs
}

/// Name of an arc in reports: its stimulus, or its key marked as a default.
pub fn arc_label(stimuli: &[Stimulus], arc: &WrittenArc) -> String {
    if arc.members.len() == 1 { stimuli[arc.members[0]].label() } else { format!("{} [default]", arc.key()) }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::tests::{kit_decks, line};
    use crate::kit::Kit;
    use crate::pool::Pool;

    fn table(inputs: &[&str], rows: &[u8]) -> TruthTable {
        TruthTable { inputs: inputs.iter().map(|s| s.to_string()).collect(), output: "Y".into(), rows: rows.iter().map(|r| *r == 1).collect() }
    }

    #[test]
    fn functions_of_the_sample_cells() {
        assert_eq!(table(&["A"], &[1, 0]).function(), "!A");
        assert_eq!(table(&["A"], &[0, 1]).function(), "A");
        assert_eq!(table(&["A", "B"], &[1, 1, 1, 0]).function(), "!A|!B");
        assert_eq!(table(&["A", "B", "C"], &[1, 1, 1, 1, 1, 1, 1, 0]).function(), "!A|!B|!C");
    }

    #[test]
    fn function_of_a21oi_and_xnor() {
        let a21oi = table(&["A1", "A2", "B1"], &[1, 0, 1, 0, 1, 0, 0, 0]);
        assert_eq!(a21oi.function(), "(!A1&!B1)|(!A2&!B1)");
        let xnor = table(&["A", "B"], &[1, 0, 0, 1]);
        assert_eq!(xnor.function(), "(!A&!B)|(A&B)");
    }

    #[test]
    fn function_of_mux_drops_the_consensus_term() {
        // X = S ? A1 : A0 is high at A0 A1 S = 011, 100, 110 and 111
        let mux = table(&["A0", "A1", "S"], &[0, 0, 0, 1, 1, 0, 1, 1]);
        assert_eq!(mux.function(), "(A0&!S)|(A1&S)");
    }

    #[test]
    fn nand2_has_one_negative_state_each() {
        let stimuli = table(&["A", "B"], &[1, 1, 1, 0]).stimuli("sg13g2_nand2_1");
        assert_eq!(stimuli.len(), 2);
        assert_eq!(stimuli[0].related, "A");
        assert_eq!(stimuli[0].side["B"], true);
        assert!(!stimuli[0].positive);
        assert_eq!(stimuli[1].related, "B");
        assert_eq!(stimuli[1].side["A"], true);
    }

    #[test]
    fn xnor_has_both_senses() {
        let stimuli = table(&["A", "B"], &[1, 0, 0, 1]).stimuli("sg13g2_xnor2_1");
        let a: Vec<&Stimulus> = stimuli.iter().filter(|s| s.related == "A").collect();
        assert_eq!(a.len(), 2);
        assert_eq!(timing_sense(&a), "non_unate");
        assert!(a.iter().any(|s| s.positive && s.side["B"]));
        assert!(a.iter().any(|s| !s.positive && !s.side["B"]));
    }

    #[test]
    fn between_rails_fails() {
        let mut measures = Measures::new();
        measures.insert("y_0".into(), 1.2);
        measures.insert("y_1".into(), 0.5);
        let err = TruthTable::from_run(&["A".into()], "Y", &measures, 1.2).unwrap_err();
        assert!(err.to_string().contains("between the rails"));
        measures.remove("y_1");
        assert!(TruthTable::from_run(&["A".into()], "Y", &measures, 1.2).is_err());
    }

    fn entry(cell_rise: f64, cell_fall: f64, rise_transition: f64, fall_transition: f64) -> Entry {
        Entry { cell_rise, cell_fall, rise_transition, fall_transition }
    }

    #[test]
    fn largest_takes_delay_and_transition_each_on_its_own() {
        // State a is slower in rise delay, state b has the larger rise transition
        let a = entry(0.20, 0.25, 0.05, 0.07);
        let b = entry(0.19, 0.30, 0.09, 0.03);
        for order in [[a, b], [b, a]] {
            let merged = largest(&order).unwrap();
            assert_eq!(merged, entry(0.20, 0.30, 0.09, 0.07));
        }
    }

    #[test]
    fn largest_of_one_state_is_that_state_and_of_none_fails() {
        let a = entry(0.11, 0.12, 0.13, 0.14);
        assert_eq!(largest(&[a]).unwrap(), a);
        assert!(largest(&[]).unwrap_err().to_string().contains("at least one side state"));
    }

    #[test]
    fn largest_keeps_a_nan_in_either_order() {
        let a = entry(f64::NAN, 0.12, 0.13, 0.14);
        let b = entry(0.50, 0.10, 0.10, 0.10);
        for order in [[a, b], [b, a]] {
            let merged = largest(&order).unwrap();
            assert!(merged.cell_rise.is_nan());
            assert_eq!(merged.cell_fall, 0.12);
        }
    }

    fn grid(slews: &[f64], loads: &[f64]) -> Grid {
        Grid { slews: slews.to_vec(), loads: loads.to_vec() }
    }

    #[test]
    fn default_table_of_crossing_delays_keeps_the_larger_transition() {
        // Two states on a 1x3 grid whose rise delays cross between the first and the last load.
        // State b is faster in delay at load 0 but has the larger transition there.
        let g = grid(&[0.1], &[0.001, 0.01, 0.1]);
        let a = [entry(0.100, 0.30, 0.050, 0.07), entry(0.200, 0.40, 0.080, 0.08), entry(0.300, 0.50, 0.110, 0.09)];
        let b = [entry(0.090, 0.31, 0.200, 0.06), entry(0.210, 0.39, 0.210, 0.09), entry(0.320, 0.49, 0.220, 0.10)];
        let expected = [entry(0.100, 0.31, 0.200, 0.07), entry(0.210, 0.40, 0.210, 0.09), entry(0.320, 0.50, 0.220, 0.10)];
        for members in [[(&g, &a[..]), (&g, &b[..])], [(&g, &b[..]), (&g, &a[..])]] {
            assert_eq!(default_table(&members).unwrap(), expected);
        }
    }

    #[test]
    fn default_table_over_one_member_is_that_member() {
        let g = grid(&[0.1, 0.2], &[0.001]);
        let a = [entry(0.1, 0.2, 0.3, 0.4), entry(0.5, 0.6, 0.7, 0.8)];
        assert_eq!(default_table(&[(&g, &a[..])]).unwrap(), a);
    }

    #[test]
    fn default_table_refuses_no_members_other_grids_and_short_tables() {
        let g = grid(&[0.1, 0.2], &[0.001]);
        let h = grid(&[0.1, 0.3], &[0.001]);
        let a = [entry(0.1, 0.2, 0.3, 0.4), entry(0.5, 0.6, 0.7, 0.8)];
        assert!(default_table(&[]).is_err());
        let err = default_table(&[(&g, &a[..]), (&h, &a[..])]).unwrap_err().to_string();
        assert!(err.contains("grid"), "{err}");
        let err = default_table(&[(&g, &a[..]), (&g, &a[..1])]).unwrap_err().to_string();
        assert!(err.contains("1 values for 2 grid entries"), "{err}");

        // The first member is checked too, and the member on the other grid is named
        let err = default_table(&[(&g, &a[..1])]).unwrap_err().to_string();
        assert!(err.contains("side state 0 of a default arc has 1 values for 2 grid entries"), "{err}");
        let err = default_table(&[(&g, &a[..]), (&h, &a[..])]).unwrap_err().to_string();
        assert!(err.contains("side state 1 of a default arc has a 2x1 grid"), "{err}");
    }

    #[test]
    fn largest_each_refuses_lists_of_other_lengths_in_both_orders() {
        let a = [entry(0.1, 0.1, 0.1, 0.1), entry(0.2, 0.2, 0.2, 0.2)];
        let err = largest_each(&[&a[..1], &a[..]]).unwrap_err().to_string();
        assert!(err.contains("side state 1 of a default arc has 2 values where the first has 1"), "{err}");
        let err = largest_each(&[&a[..], &a[..1]]).unwrap_err().to_string();
        assert!(err.contains("side state 1 of a default arc has 1 values where the first has 2"), "{err}");
    }

    #[test]
    fn truth_vectors_put_the_first_input_highest() {
        let cell = "sg13g2_a21oi_1";
        let decks = kit_decks(&[cell]);
        let inputs: Vec<String> = ["A1", "A2", "B1"].iter().map(|s| s.to_string()).collect();
        let job = decks.truth_job(cell, &inputs, &["Y".to_string()], &truth_point()).unwrap();
        let deck = &job.attempts[0];

        // Vector 4 is A1 high, vector 2 is A2 high, vector 1 is B1 high
        for (vector, levels) in [(1, ["0", "0", "1.2"]), (2, ["0", "1.2", "0"]), (4, ["1.2", "0", "0"]), (6, ["1.2", "1.2", "0"])] {
            for (pin, level) in inputs.iter().zip(levels) {
                assert_eq!(line(deck, &format!("v{pin}_{vector} ")), format!("v{pin}_{vector} {pin}_{vector} 0 {level}"));
            }
        }
        assert_eq!(line(deck, "x6 "), "x6 Y_6 A1_6 A2_6 B1_6 vdd vss sg13g2_a21oi_1");
        assert_eq!(line(deck, ".meas tran Y_6 "), ".meas tran Y_6 find v(Y_6) at=1n");

        // Run it: !((A1&A2)|B1) is high at vectors 0, 2 and 4 only
        let kit = Kit::open("ihp-sg13g2").unwrap();
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(build.path(), &kit.spiceinit_path(), 1, false).unwrap();
        eprintln!("simulating {}", job.label);
        let measures = pool.run_job(&job).unwrap();
        let table = TruthTable::from_run(&inputs, "Y", &measures, 1.2).unwrap();
        assert_eq!(table.rows, [true, false, true, false, true, false, false, false]);
        assert_eq!(table.function(), "(!A1&!B1)|(!A2&!B1)");
    }
}
