// Written arcs, their scoring and the rows they need

use ebcor::logic::{TruthTable, timing_sense};
use ebcor::deck::{Point, StepRule, Stimulus};
use ebcor::flow::Target;
use ebcor::model::{Family, Model, arc_values, rows_of};
use ebcor::pending::{Miss, arc_prefix, cell_misses, corner_faults, omitted_arcs, omitted_cells, own_keys, pending_faults};
use ebcor::score::{cell_parts, score, uniform_parts, unseen_by_both};
use ebcor::stages::verify::{Verification, misses};
use ebcor::table::{Entry, Grid};
use ebcor::logic::{when_of, written_arcs};
use ebcor::model::CellFamily;
use ebcor::score::Worst;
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
        process: "tt".into(),
        snapshots: vec!["tt".into()],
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
fn non_unate_default_takes_each_quantity_from_its_largest_state() {
    eprintln!("arc_values: each of the four values is the larger over B=0 and B=1, in both orders");
    let model = xnor_model();
    let mut arc = written_arcs(&model.stimuli).remove(2);
    for members in [vec![0, 1], vec![1, 0]] {
        arc.members = members;
        let values = arc_values(&model, &arc, &xnor_direct()).unwrap();

        // Entry 0: rise 0.10 (B=0) against 0.08, but the rise transition 0.09 of the faster B=1
        assert_eq!(values[0], entry(0.10, 0.21, 0.09, 0.04));
        assert_eq!(values[1], entry(0.14, 0.25, 0.11, 0.06));
        assert_eq!(values[3], entry(0.16, 0.27, 0.12, 0.07));
    }
}

#[test]
fn default_over_members_on_other_grids_fails() {
    eprintln!("arc_values: a default whose members have different grids is refused with the arc named");
    let mut model = xnor_model();
    model.grids[1] = Grid { slews: vec![0.1, 0.4], loads: vec![0.01, 0.03] };
    let arc = written_arcs(&model.stimuli).remove(2);
    let err = format!("{:#}", arc_values(&model, &arc, &xnor_direct()).unwrap_err());
    assert!(err.contains("sg13g2_xnor2_1/A/default") && err.contains("grid"), "{err}");
}

#[test]
fn default_arc_is_scored_against_the_largest_state_at_the_centre() {
    eprintln!("score: the default's centre takes B=1's rise and rise transition and B=0's fall transition");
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

    // The default's table is (0.10 0.14 0.12 0.16), (0.21 0.25 0.23 0.27), (0.09 0.11 0.10 0.12)
    // and (0.04 0.06 0.05 0.07), so the centre reads 0.13, 0.24, 0.105 and 0.055 against the
    // direct largest 0.14, 0.24, 0.10 and 0.055
    let at = |arc: usize, kind: usize| off.iter().find(|s| s.arc == arc && s.kind == kind).unwrap().error;
    close(at(2, 0), 0.01 / 0.007);
    close(at(2, 1), 0.0);
    close(at(2, 2), 0.005 / 0.005);
    close(at(2, 3), 0.0);

    // B=0 alone is exact at the centre, and B=1's rise reads 0.11 ns against 0.14 ns
    assert!((0..4).all(|k| at(0, k) < 1e-9));
    close(at(1, 0), 0.03 / 0.007);
    close(at(1, 2), 0.005 / 0.005);
}

#[test]
fn default_error_is_no_more_than_its_worst_member_where_delays_nearly_tie() {
    eprintln!("score: delays 0.1% apart and transitions fourfold, the predicted and direct slowest states differ");
    let model = xnor_model();
    let arcs = written_arcs(&model.stimuli);

    // Direct: B=0 rises at 0.1001 ns with a 0.050 ns transition, B=1 at 0.1000 ns with 0.200 ns.
    // Predicted: B=0 reads 0.0999 ns (0.040 of the bound) and 0.051 ns (0.4), B=1 reads 0.1002 ns
    // (0.040) and 0.198 ns (0.2), so B=1 is the slower state in the prediction only. The slowest
    // state's transition would read 0.198 ns against 0.050 ns, 59 times the bound.
    let mut direct = xnor_direct();
    let mut predicted = xnor_direct();
    direct[1] = entry(0.1001, 0.24, 0.050, 0.06);
    direct[5] = entry(0.1000, 0.25, 0.200, 0.05);
    predicted[1] = entry(0.0999, 0.24, 0.051, 0.06);
    predicted[5] = entry(0.1002, 0.25, 0.198, 0.05);
    let centres = vec![vec![((model.stimuli[0].clone(), 0.2, 0.02), direct[0])], vec![((model.stimuli[1].clone(), 0.2, 0.02), direct[4])]];
    let (on, _) = score(&model, &arcs, &predicted, &BTreeSet::new(), &direct, &centres).unwrap();
    // Entry 1 is row 1 of B=0, row 5 of B=1 and rows 1 and 5 of the default
    let row = [1, 5, 1];
    let at = |arc: usize, kind: usize| on.iter().find(|s| s.arc == arc && s.kind == kind && s.rows.contains(&row[arc])).unwrap().error;
    let member = |kind: usize| at(0, kind).max(at(1, kind));
    for kind in [0, 2] {
        assert!(at(2, kind) <= member(kind) + 1e-12, "kind {kind}: default {} against members {}", at(2, kind), member(kind));
    }

    // Default rise 0.1002 against 0.1001 is 0.0001 over a bound of 0.005005, its transition 0.198 against 0.200 is 0.2
    close(at(2, 0), 0.0001 / 0.005005);
    close(at(2, 2), 0.002 / 0.010);
    close(at(0, 2), 0.001 / 0.0025);
}

#[test]
fn default_entry_counts_unless_every_member_was_simulated() {
    eprintln!("score: with only B=0's row 0 simulated, the default's entry 0 is still unseen and carries both member rows");
    let model = xnor_model();
    let arcs = written_arcs(&model.stimuli);
    let direct = xnor_direct();
    let centres = vec![vec![((model.stimuli[0].clone(), 0.2, 0.02), direct[0])], vec![((model.stimuli[1].clone(), 0.2, 0.02), direct[4])]];
    let (on, _) = score(&model, &arcs, &direct, &BTreeSet::from([0]), &direct, &centres).unwrap();
    assert_eq!(on.iter().filter(|s| s.arc == 2).count(), 4 * 4);
    assert_eq!(on.iter().filter(|s| s.arc == 0).count(), 3 * 4);
    assert!(on.iter().filter(|s| s.arc == 2).all(|s| s.rows.len() == 2));
    assert!(on.iter().any(|s| s.arc == 2 && s.rows == [0, 4]));
    assert!(on.iter().filter(|s| s.arc < 2).all(|s| s.rows.len() == 1));
    assert_eq!(ebcor::score::stimulus_entries(&on), 3 + 4);
}

#[test]
fn stimulus_entries_count_one_row_entries_only() {
    eprintln!("stimulus_entries: 8 scores of one row (2 entries), 4 of two rows and 4 off the grid give 2");
    let scored = |rows: Vec<usize>, kind: usize| ebcor::score::Scored { arc: 0, rows, kind, error: 0.1, at: String::new() };
    let mut on = Vec::new();
    for kind in 0..4 {
        on.push(scored(vec![3], kind));
        on.push(scored(vec![7], kind));
        on.push(scored(vec![1, 5], kind));
        on.push(scored(Vec::new(), kind));
    }
    assert_eq!(ebcor::score::stimulus_entries(&on), 2);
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
    assert_eq!(pending_faults(&[], "ebcor:sample:arc:c/A/default  1.001\n", &own_keys("sample", &[])).len(), 1);
    assert!(pending_faults(&[], "ebcor:flight:arc:c/A/default  1.001\n", &own_keys("sample", &[])).is_empty());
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
        process: "tt".into(),
        basis: "tt".into(),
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
        own_basis: None,
    }
}

#[test]
fn an_arc_just_past_the_bound_is_left_out() {
    eprintln!("misses: an arc at 1.000 stays, one at 1.001 is left out with its worst point, in both orders");
    let first = verification("verify_a", vec![worst("c/A/default", 0.5, 1.0), worst("c/A/B", 0.2, 0.3)]);
    let second = verification("verify_b", vec![worst("c/A/default", 1.001, 0.4), worst("c/A/B", 1.0, 0.9)]);
    for order in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
        let found = misses("sample", &[], &[xnor_model()], &order);
        assert_eq!(found.len(), 1, "{found:?}");
        assert_eq!(found[0].key, "ebcor:sample:arc:c/A/default");
        assert_eq!(found[0].figure, 1.001);
        assert!(found[0].reason.contains("1.001 of the bound at verify_b (on)"), "{}", found[0].reason);
        assert_eq!(omitted_arcs(&arc_prefix("sample", "tt", "tt"), &found), ["c/A/default"]);
    }
    let garbled = verification("verify_c", vec![worst("c/A/B", f64::NAN, 0.1)]);
    assert_eq!(misses("sample", &[], &[xnor_model()], &[first, garbled]).len(), 1);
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

fn xnor_b(side_a: bool) -> Stimulus {
    Stimulus { cell: "sg13g2_xnor2_1".into(), output: "Y".into(), related: "B".into(), side: BTreeMap::from([("A".to_string(), side_a)]), positive: side_a }
}

fn arc_miss(arc: &str, figure: f64) -> Miss {
    Miss { key: format!("ebcor:flight:arc:{arc}"), figure, reason: format!("{figure:.3}") }
}

#[test]
fn a_cell_is_left_out_only_when_every_arc_is() {
    eprintln!("omitted_cells: xnor2_1 with five of six arcs left out stays, with all six it goes");
    let stimuli = vec![xnor(false), xnor(true), xnor_b(false), xnor_b(true)];
    let mut omitted: Vec<String> = written_arcs(&stimuli).iter().map(|a| a.key()).collect();
    assert_eq!(omitted.len(), 6);
    assert_eq!(omitted_cells(&stimuli, &omitted), ["sg13g2_xnor2_1"]);
    omitted.retain(|key| key != "sg13g2_xnor2_1/B/default");
    assert!(omitted_cells(&stimuli, &omitted).is_empty());
    assert!(omitted_cells(&stimuli, &[]).is_empty());
}

#[test]
fn a_cell_with_kept_arcs_stays_beside_a_left_out_one() {
    eprintln!("omitted_cells: xnor2_1 A with all three arcs left out goes, the inverter beside it stays");
    let inverter = Stimulus { cell: "sg13g2_inv_2".into(), output: "Y".into(), related: "A".into(), side: BTreeMap::new(), positive: false };
    let stimuli = vec![xnor(false), xnor(true), inverter];
    let omitted: Vec<String> = written_arcs(&stimuli[..2]).iter().map(|a| a.key()).collect();
    assert_eq!(omitted_cells(&stimuli, &omitted), ["sg13g2_xnor2_1"]);
}

#[test]
fn an_entry_counts_in_the_histograms_when_both_selections_left_it_unseen() {
    eprintln!("unseen_by_both: default rows 1 and 5, DEIM simulated 1 and uniform 5, so both left the entry unseen");
    let (deim, uniform) = (BTreeSet::from([1]), BTreeSet::from([5]));
    assert!(unseen_by_both(&[1, 5], &deim, &uniform));
    assert!(unseen_by_both(&[1, 5], &uniform, &deim));
    assert!(!unseen_by_both(&[1, 5], &deim, &BTreeSet::from([1, 5])));
    assert!(!unseen_by_both(&[1, 5], &BTreeSet::from([5, 1]), &deim));
    assert!(!unseen_by_both(&[1], &deim, &uniform));
    assert!(!unseen_by_both(&[], &deim, &uniform));
}

#[test]
fn a_left_out_cell_gets_a_row_at_every_corner_with_its_worst_arc() {
    eprintln!("cell_misses: one present row for each corner, quoting the worse of 2.500 and 7.250 in both orders");
    let stimuli = vec![xnor(false), xnor(true)];
    let keys: Vec<String> = written_arcs(&stimuli).iter().map(|a| a.key()).collect();
    let figures = [2.5, 1.5, 7.25];
    let missed: Vec<Miss> = keys.iter().zip(figures).map(|(k, f)| arc_miss(k, f)).collect();
    let targets = [target("verify_a", "tt"), target("flight_b", "tt")];
    for order in [missed.clone(), missed.iter().rev().cloned().collect()] {
        let found = cell_misses("flight", "ebcor:flight:arc:", &stimuli, &targets, &order);
        let rows: Vec<&str> = found.iter().map(|m| m.key.as_str()).collect();
        assert_eq!(rows, ["flight:liberty:sg13g2_xnor2_1/verify_a/present", "flight:liberty:sg13g2_xnor2_1/flight_b/present"]);
        assert!(found.iter().all(|m| m.figure == 7.25 && m.reason.contains("7.250") && m.reason.contains("sg13g2_xnor2_1/A/default")), "{found:?}");
    }

    // One arc kept keeps the cell, and no row is asked for
    assert!(cell_misses("flight", "ebcor:flight:arc:", &stimuli, &targets, &missed[..2]).is_empty());
}

#[test]
fn a_cell_row_is_owned_by_the_flow_and_checked_against_its_misses() {
    eprintln!("pending_faults: a present row of a written cell is stale, a corner row of another process is not the flow's");
    let own = own_keys("flight", &["sg13g2_xnor2_1".to_string()]);
    let stale = "flight:liberty:sg13g2_xnor2_1/verify_a/present  left out, 7.250\n";
    assert_eq!(pending_faults(&[], stale, &own), ["flight:liberty:sg13g2_xnor2_1/verify_a/present stands for no miss of this run"]);
    assert!(pending_faults(&[], "flight:liberty:slow_1p08V_125C/present  no ss training\n", &own).is_empty());
    let miss = Miss { key: "flight:liberty:sg13g2_xnor2_1/verify_a/present".into(), figure: 7.25, reason: String::new() };
    assert!(pending_faults(std::slice::from_ref(&miss), stale, &own).is_empty());
    assert_eq!(pending_faults(&[miss], "", &own).len(), 1);

    // A cell whose name only begins with the flow's cell is not the flow's, and the SDF rows are
    let other = "flight:liberty:sg13g2_xnor2_16/verify_a/present  x\n";
    assert!(pending_faults(&[], other, &own).is_empty());
    assert!(own_keys("sample", &[]).contains(&"ebcor:sample:sdf:".to_string()));
    assert_eq!(pending_faults(&[], "ebcor:sample:sdf:verify_a  0.780\n", &own_keys("sample", &[])).len(), 1);
}
