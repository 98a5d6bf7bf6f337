// Written arcs, their scoring and the rows they need

use ebcor::cells::{TruthTable, timing_sense};
use ebcor::deck::{Point, StepRule, Stimulus};
use ebcor::flow::Target;
use ebcor::stages::{Family, Model, Verification, arc_values, cell_parts, corner_faults, misses, omitted_arcs, own_keys, pending_faults, rows_of, score, uniform_parts};
use ebcor::table::{Entry, Grid};
use ebcor::verify::{CellFamily, Worst, when_of, written_arcs};
use std::collections::{BTreeMap, BTreeSet};

fn close(actual: f64, expected: f64) {
    assert!((actual - expected).abs() < 1e-9, "got {actual}, expected {expected}");
}

fn xnor(side_b: bool) -> Stimulus {
    Stimulus {
        cell: "sg13g2_xnor2_1".into(),
        output: "Y".into(),
        related: "A".into(),
        side: BTreeMap::from([("B".to_string(), side_b)]),
        positive: side_b,
    }
}

fn entry(cell_rise: f64, cell_fall: f64, rise_transition: f64, fall_transition: f64) -> Entry {
    Entry { cell_rise, cell_fall, rise_transition, fall_transition }
}

/// xnor2_1 A with B=0 (stimulus 0, negative) and B=1 (stimulus 1, positive) on a 2x2 grid.
fn xnor_model() -> Model {
    let grids = vec![Grid { slews: vec![0.1, 0.3], loads: vec![0.01, 0.03] }; 2];
    Model {
        run: "arcs-test".into(),
        digest: "none".into(),
        step: StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 },
        stimuli: vec![xnor(false), xnor(true)],
        rows: rows_of(&grids),
        grids,
        training: Vec::new(),
        reference: 0,
        interior: Vec::new(),
        families: Vec::new(),
        cell_families: Vec::new(),
    }
}

/// B=0 has the slower rise everywhere on the grid and B=1 the slower fall.
fn xnor_direct() -> Vec<Entry> {
    vec![
        entry(0.10, 0.20, 0.05, 0.04),
        entry(0.14, 0.24, 0.07, 0.06),
        entry(0.12, 0.22, 0.06, 0.05),
        entry(0.16, 0.26, 0.08, 0.07),
        entry(0.08, 0.21, 0.09, 0.03),
        entry(0.12, 0.25, 0.11, 0.05),
        entry(0.10, 0.23, 0.10, 0.04),
        entry(0.14, 0.27, 0.12, 0.06),
    ]
}

#[test]
fn xnor_arcs_are_two_when_arcs_and_a_non_unate_default() {
    eprintln!("written_arcs: xnor2_1 A gives B and !B when arcs and a non_unate default");
    let model = xnor_model();
    let arcs = written_arcs(&model.stimuli);
    let keys: Vec<String> = arcs.iter().map(|a| a.key()).collect();
    assert_eq!(keys, ["sg13g2_xnor2_1/A/!B", "sg13g2_xnor2_1/A/B", "sg13g2_xnor2_1/A/default"]);
    assert_eq!(timing_sense(&[&model.stimuli[0]]), "negative_unate");
    assert_eq!(timing_sense(&[&model.stimuli[1]]), "positive_unate");
    let members: Vec<&Stimulus> = arcs[2].members.iter().map(|m| &model.stimuli[*m]).collect();
    assert_eq!(timing_sense(&members), "non_unate");
}

#[test]
fn non_unate_default_takes_rise_and_fall_from_different_states() {
    eprintln!("arc_values: rise and its transition from B=0, fall and its transition from B=1, in both orders");
    let model = xnor_model();
    let mut arc = written_arcs(&model.stimuli).remove(2);
    for members in [vec![0, 1], vec![1, 0]] {
        arc.members = members;
        let values = arc_values(&model, &arc, &xnor_direct()).unwrap();

        // Entry 0: rise 0.10 (B=0) against 0.08, fall 0.21 (B=1) against 0.20
        assert_eq!(values[0], entry(0.10, 0.21, 0.05, 0.03));
        assert_eq!(values[3], entry(0.16, 0.27, 0.08, 0.06));
    }
}

#[test]
fn default_arc_is_scored_against_the_slowest_state_at_the_centre() {
    eprintln!("score: the default's centre takes B=1's rise and transition where B=1 turns slower inside the cell");
    let model = xnor_model();
    let arcs = written_arcs(&model.stimuli);
    let direct = xnor_direct();

    // At the centre (0.2 ns, 0.02 pF) B=1 rises at 0.14 ns, slower than B=0's 0.13 ns
    let centre = |s: usize, e: Entry| vec![((model.stimuli[s].clone(), 0.2, 0.02), e)];
    let centres = vec![centre(0, entry(0.13, 0.23, 0.065, 0.055)), centre(1, entry(0.14, 0.24, 0.10, 0.045))];
    let simulated = BTreeSet::from([0, 4]);
    let (on, off) = score(&model, &arcs, &direct, &simulated, &direct, &centres).unwrap();

    // On the grid the written tables equal the direct ones, and entry 0 of the default is skipped
    assert!(on.iter().all(|s| s.error == 0.0));
    assert_eq!(on.iter().filter(|s| s.arc == 2).count(), 3 * 4);
    assert_eq!(on.iter().filter(|s| s.arc == 0).count(), 3 * 4);

    // The default's table reads B=0's 0.13 ns and 0.065 ns, the direct default is 0.14 ns and 0.10 ns
    let at = |arc: usize, kind: usize| off.iter().find(|s| s.arc == arc && s.kind == kind).unwrap().error;
    close(at(2, 0), 0.01 / 0.007);
    close(at(2, 2), 0.035 / 0.005);
    close(at(2, 1), 0.0);
    close(at(2, 3), 0.0);

    // B=0 alone is exact at the centre, and B=1's rise reads 0.11 ns against 0.14 ns
    assert!((0..4).all(|k| at(0, k) < 1e-9));
    close(at(1, 0), 0.03 / 0.007);
    close(at(1, 2), 0.005 / 0.005);
}

#[test]
fn default_entry_counts_unless_every_member_was_simulated() {
    eprintln!("score: with only B=0's row 0 simulated, the default's entry 0 is still unseen and has no row of its own");
    let model = xnor_model();
    let arcs = written_arcs(&model.stimuli);
    let direct = xnor_direct();
    let centres = vec![vec![((model.stimuli[0].clone(), 0.2, 0.02), direct[0])], vec![((model.stimuli[1].clone(), 0.2, 0.02), direct[4])]];
    let (on, _) = score(&model, &arcs, &direct, &BTreeSet::from([0]), &direct, &centres).unwrap();
    assert_eq!(on.iter().filter(|s| s.arc == 2).count(), 4 * 4);
    assert_eq!(on.iter().filter(|s| s.arc == 0).count(), 3 * 4);
    assert!(on.iter().filter(|s| s.arc == 2).all(|s| s.row.is_none()));
    assert!(on.iter().filter(|s| s.arc < 2).all(|s| s.row.is_some()));
}

#[test]
fn pin_with_one_state_has_one_arc() {
    eprintln!("written_arcs: a single stimulus gives one arc and no default");
    let inverter = Stimulus { cell: "sg13g2_inv_2".into(), output: "Y".into(), related: "A".into(), side: BTreeMap::new(), positive: false };
    let arcs = written_arcs(&[inverter]);
    assert_eq!(arcs.len(), 1);
    assert_eq!(arcs[0].key(), "sg13g2_inv_2/A");
    assert_eq!((arcs[0].when.clone(), arcs[0].sdf_cond.clone()), (None, None));
}

#[test]
fn stale_arc_row_is_a_fault() {
    eprintln!("pending_faults: an arc row with no miss of the run stands for nothing");
    assert_eq!(pending_faults(&[], "ebcor:sample:arc:c/A/default  1.001\n", &own_keys("sample")).len(), 1);
    assert!(pending_faults(&[], "ebcor:flight:arc:c/A/default  1.001\n", &own_keys("sample")).is_empty());
}

#[test]
fn a21oi_b1_when_strings_match_the_truth_table() {
    eprintln!("when_of: each state of a21oi_1 B1 toggles Y in the truth table, and no other state does");
    let truth = TruthTable { inputs: vec!["A1".into(), "A2".into(), "B1".into()], output: "Y".into(), rows: [1, 0, 1, 0, 1, 0, 0, 0].iter().map(|r| *r == 1).collect() };
    let b1: Vec<Stimulus> = truth.stimuli("sg13g2_a21oi_1").into_iter().filter(|s| s.related == "B1").collect();
    let whens: BTreeSet<String> = b1.iter().map(when_of).collect();
    assert_eq!(whens, BTreeSet::from(["!A1&!A2".to_string(), "!A1&A2".to_string(), "A1&!A2".to_string()]));

    // Evaluate Y under each when string with B1 low and high
    for when in &whens {
        let level = |pin: &str| when.split('&').any(|literal| literal == pin);
        let y = |b1: usize| truth.rows[(level("A1") as usize) << 2 | (level("A2") as usize) << 1 | b1];
        assert_ne!(y(0), y(1), "B1 does not toggle Y under {when}");
        assert!(y(0) && !y(1), "B1 rising must pull Y low under {when}");
    }
    assert!(b1.iter().all(|s| !s.positive));
    let conds: BTreeSet<String> = written_arcs(&b1).iter().filter_map(|a| a.sdf_cond.clone()).collect();
    assert_eq!(conds, BTreeSet::from(["A1 == 1'b0 && A2 == 1'b0".to_string(), "A1 == 1'b0 && A2 == 1'b1".to_string(), "A1 == 1'b1 && A2 == 1'b0".to_string()]));
    assert_eq!(written_arcs(&b1).len(), 4);
}

fn worst(name: &str, on_grid: f64, off_grid: f64) -> Worst {
    Worst { name: name.into(), on_grid, on_grid_at: "on".into(), off_grid, off_grid_at: "off".into() }
}

fn verification(target: &str, arcs: Vec<Worst>) -> Verification {
    Verification {
        target: target.into(),
        unseen: 0,
        worst_on_grid: 0.0,
        worst_on_grid_at: String::new(),
        centres: 0,
        worst_off_grid: 0.0,
        worst_off_grid_at: String::new(),
        full_point_runs: 0,
        prediction_runs: 0,
        arcs,
        compared: 0,
        histograms: Vec::new(),
        uniform: None,
        per_cell: None,
    }
}

#[test]
fn an_arc_just_past_the_bound_is_left_out() {
    eprintln!("misses: an arc at 1.000 stays, one at 1.001 is left out with its worst point, in both orders");
    let first = verification("verify_a", vec![worst("c/A/default", 0.5, 1.0), worst("c/A/B", 0.2, 0.3)]);
    let second = verification("verify_b", vec![worst("c/A/default", 1.001, 0.4), worst("c/A/B", 1.0, 0.9)]);
    for order in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
        let found = misses("sample", &[], &xnor_model(), &order);
        assert_eq!(found.len(), 1, "{found:?}");
        assert_eq!(found[0].key, "ebcor:sample:arc:c/A/default");
        assert_eq!(found[0].figure, 1.001);
        assert!(found[0].reason.contains("1.001 of the bound at verify_b (on)"), "{}", found[0].reason);
        assert_eq!(omitted_arcs("sample", &found), ["c/A/default"]);
    }
    let garbled = verification("verify_c", vec![worst("c/A/B", f64::NAN, 0.1)]);
    assert_eq!(misses("sample", &[], &xnor_model(), &[first, garbled]).len(), 1);
}

fn target(name: &str, process: &str) -> Target {
    Target { name: name.into(), point: Point { process: process.into(), vdd: 1.08, temp: 125.0 } }
}

#[test]
fn corner_rows_follow_what_the_run_writes() {
    eprintln!("corner_faults: a corner of another process needs its row, a written corner must have none");
    let written = [target("verify_a", "tt")];
    let other = [target("slow_a", "ss")];
    let good = "flight:liberty:slow_a/present  not predicted: no ss training exists yet\n";
    assert!(corner_faults("flight", &written, &other, good).is_empty());
    assert_eq!(corner_faults("flight", &written, &other, "").len(), 1);
    assert_eq!(corner_faults("flight", &written, &other, "flight:liberty:slow_a/present  later\n").len(), 1);
    let stale = format!("{good}flight:liberty:verify_a/present  not built yet\n");
    assert_eq!(corner_faults("flight", &written, &other, &stale), ["flight:liberty:verify_a/present stands for a corner that this run writes"]);
}

fn family(kind: &str, k: usize) -> Family {
    Family {
        kind: kind.into(),
        k,
        met: true,
        worst_by_k: vec![0.1; k],
        energy: 1.0,
        amplification: 1.0,
        tolerances: vec![0.002; 8],
        basis: (0..8).map(|r| (0..k).map(|c| ((r + 1) * (c + 1)) as f64).collect()).collect(),
        indices: (0..k).collect(),
    }
}

#[test]
fn uniform_parts_use_each_family_order() {
    eprintln!("uniform_parts: k rows at block centres of the 8 rows, one part for each family");
    let mut model = xnor_model();
    model.families = vec![family("cell_rise", 1), family("cell_fall", 2), family("rise_transition", 3), family("fall_transition", 4)];
    let parts = uniform_parts(&model).unwrap();
    let indices: Vec<Vec<usize>> = parts.iter().map(|p| p.indices.clone()).collect();
    assert_eq!(indices, [vec![4], vec![2, 6], vec![1, 4, 6], vec![1, 3, 5, 7]]);
    assert!(parts.iter().all(|p| p.rows.len() == 8));
    assert!(cell_parts(&model).unwrap().is_empty());

    // A per-cell family takes its rows' tolerances from the library-wide family of its kind
    model.families[3].tolerances = (0..8).map(|r| 0.001 * (r + 1) as f64).collect();
    model.cell_families = vec![CellFamily {
        cell: "sg13g2_xnor2_1".into(),
        kind: "fall_transition".into(),
        rows: vec![4, 5, 6, 7],
        k: 1,
        met: true,
        worst_by_k: vec![0.1],
        energy: 1.0,
        amplification: 1.0,
        basis: vec![vec![1.0]; 4],
        indices: vec![2],
    }];
    let parts = cell_parts(&model).unwrap();
    assert_eq!(parts[0].kind, 3);
    assert_eq!(parts[0].tolerances, [0.005, 0.006, 0.007, 0.008]);
    assert_eq!(parts[0].sampled().collect::<Vec<_>>(), [6]);
    // A cell_rise family takes cell_rise's tolerances
    model.families[0].tolerances = (0..8).map(|r| (r + 1) as f64 / 10000.0).collect();
    model.cell_families[0].kind = "cell_rise".into();
    assert_eq!(cell_parts(&model).unwrap()[0].tolerances, [0.0005, 0.0006, 0.0007, 0.0008]);
    model.cell_families[0].kind = "cell_slew".into();
    assert!(cell_parts(&model).is_err());
}
