// Inversion stage checks

use ebcor::crossing::{Check, Found, SPAN, Sample, Search, Worst};
use ebcor::deck::{StepRule, Stimulus};
use ebcor::path_deck::PathCircuit;
use ebcor::scaling::{corner_counts, kind_errors, median, temp_spread};
use ebcor::stages::inversion::{distinct, distinct_circuits, entry_pair, entry_searches, flags, middle_row, offset_mv, outside_training, row_flag, table_sweeps};
use ebcor::scaling::{ReferenceEntry, ReferenceRuns};
use ebcor::stages::paths::{PointPaths, TimedCircuit};
use ebcor::model::{Model, rows_of};
use ebcor::table::{Entry, Grid};
use std::collections::BTreeMap;

fn close(actual: f64, expected: f64, tolerance: f64) {
    assert!((actual - expected).abs() <= tolerance, "got {actual}, expected {expected} within {tolerance}");
}

fn entry(cell_rise: f64, cell_fall: f64, rise_transition: f64, fall_transition: f64) -> Entry {
    Entry { cell_rise, cell_fall, rise_transition, fall_transition }
}

fn stimulus(cell: &str) -> Stimulus {
    Stimulus { cell: cell.into(), output: "Y".into(), related: "A".into(), side: BTreeMap::new(), positive: false }
}

/// One inverter stimulus on a 3 by 2 grid: rows (slew, load) in order (0,0) (0,1) (1,0) (1,1) (2,0) (2,1).
fn model() -> Model {
    let grids = vec![Grid { slews: vec![0.0186, 0.3294, 2.5074], loads: vec![0.001, 0.1296] }];
    Model {
        run: "inversion-test".into(),
        digest: "none".into(),
        process: "tt".into(),
        snapshots: vec!["tt".into()],
        step: StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 },
        stimuli: vec![stimulus("sg13g2_inv_2")],
        rows: rows_of(&grids),
        grids,
        training: Vec::new(),
        reference: 0,
        interior: Vec::new(),
        families: Vec::new(),
        cell_families: Vec::new(),
    }
}

/// Cold and hot sweeps where row r's cell_fall difference is slope * (V - crossing[r]) and cell_rise is always hot slower.
fn sweeps(supplies: &[f64], crossing: &[f64]) -> (Vec<Vec<Entry>>, Vec<Vec<Entry>>) {
    let cold: Vec<Vec<Entry>> = supplies.iter().map(|_| crossing.iter().map(|_| entry(0.1, 0.3, 0.05, 0.05)).collect()).collect();
    let hot = supplies
        .iter()
        .map(|v| crossing.iter().map(|c| entry(0.11, 0.3 + 0.05 * (v - c), 0.05, 0.05)).collect())
        .collect();
    (cold, hot)
}

#[test]
fn sweep_finds_each_entrys_crossing_and_its_extremes() {
    eprintln!("table_sweeps: six entries with crossings at 1.0, 1.1, none, 1.2, 1.05 and none");
    let model = model();
    let supplies = [0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25];

    // Entries 2 and 5 cross above the sweep, at 1.40 V and 2.00 V
    let (cold, hot) = sweeps(&supplies, &[1.0, 1.1, 1.4, 1.2, 1.05, 2.0]);
    let tables = table_sweeps(&model, &supplies, &cold, &hot).unwrap();
    assert_eq!(tables.len(), 2);
    let (rise, fall) = (&tables[0], &tables[1]);

    // cell_rise is 10 ps hot slower everywhere
    assert_eq!((rise.count(0), rise.count(1)), (6, 0));
    assert!(rise.extreme(false).is_none());

    // cell_fall: four single crossings, two none; the lowest is row 0 (1.0 V), the highest row 3 (1.2 V)
    assert_eq!((fall.count(0), fall.count(1), fall.several().count()), (2, 4, 0));
    let lowest = fall.extreme(false).unwrap();
    let highest = fall.extreme(true).unwrap();
    assert_eq!((lowest.row, highest.row), (0, 3));
    close(lowest.crossings[0], 1.0, 1e-9);
    close(highest.crossings[0], 1.2, 1e-9);
    assert_eq!((highest.slew, highest.load), (0.3294, 0.1296));

    // The ends of an entry with no crossing: -25 ps at 0.90 V and -7.5 ps at 1.25 V for row 2
    let none = &fall.entries[2];
    close(none.low.difference, -0.025, 1e-12);
    close(none.high.difference, -0.0075, 1e-12);
}

#[test]
fn extremes_in_both_orders_and_ties_to_the_first() {
    eprintln!("extreme: lowest and highest whichever comes first, first of equals");
    let model = model();
    let supplies = [0.9, 1.0, 1.1, 1.2, 1.3];
    for crossing in [[1.15, 1.05, 1.25, 1.25, 1.05, 1.15], [1.25, 1.05, 1.15, 1.15, 1.25, 1.05]] {
        let (cold, hot) = sweeps(&supplies, &crossing);
        let fall = &table_sweeps(&model, &supplies, &cold, &hot).unwrap()[1];
        let low = fall.extreme(false).unwrap();
        let high = fall.extreme(true).unwrap();
        close(low.crossings[0], 1.05, 1e-9);
        close(high.crossings[0], 1.25, 1e-9);

        // 1.05 V first stands at row 1 both times, 1.25 V first at row 2 or row 0
        assert_eq!(low.row, 1);
        assert_eq!(high.row, crossing.iter().position(|c| *c == 1.25).unwrap());
    }
}

#[test]
fn two_crossings_are_counted_and_never_ranked() {
    eprintln!("table_sweeps: a hump that crosses at 1.0 V and 1.2 V");
    let model = model();
    let supplies = [0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3];
    let (cold, mut hot) = sweeps(&supplies, &[2.0; 6]);
    for (i, v) in supplies.iter().enumerate() {
        hot[i][4].cell_fall = 0.3 - (v - 1.0) * (v - 1.2);
    }
    let fall = &table_sweeps(&model, &supplies, &cold, &hot).unwrap()[1];
    let several: Vec<_> = fall.several().collect();
    assert_eq!(several.len(), 1);
    assert_eq!(several[0].row, 4);
    close(several[0].crossings[0], 1.0, 1e-9);
    close(several[0].crossings[1], 1.2, 1e-9);
    assert!(fall.extreme(false).is_none(), "an entry with two crossings is never the lowest");
}

#[test]
fn garbled_sweeps_fail() {
    let model = model();
    let supplies = [0.9, 1.0];
    let (cold, mut hot) = sweeps(&supplies, &[1.0; 6]);
    assert!(table_sweeps(&model, &supplies, &cold, &hot[..1]).is_err());
    hot[1][3].cell_fall = f64::NAN;
    assert!(table_sweeps(&model, &supplies, &cold, &hot).is_err());
}

#[test]
fn middle_row_is_the_kit_grids_middle() {
    eprintln!("middle_row: the kit middle (0.3294 ns, 0.1296 pF) at row 3 of a refined grid");
    let model = model();
    let kit = Grid { slews: vec![0.0186, 0.3294, 2.5074], loads: vec![0.001, 0.1296, 0.6] };
    assert_eq!(middle_row(&model, 0, &kit).unwrap(), 3);
    let other = Grid { slews: vec![0.0186, 0.174, 2.5074], loads: vec![0.001, 0.1296, 0.6] };
    assert!(middle_row(&model, 0, &other).is_err());

    // The kit's value is matched to 1e-12 ns and pF: half of that off is the same point, twice that off is none
    let near = Grid { slews: vec![0.0186, 0.3294 + 0.5e-12, 2.5074], loads: vec![0.001, 0.1296 - 0.5e-12, 0.6] };
    assert_eq!(middle_row(&model, 0, &near).unwrap(), 3);
    for far in [
        Grid { slews: vec![0.0186, 0.3294 + 2e-12, 2.5074], loads: vec![0.001, 0.1296, 0.6] },
        Grid { slews: vec![0.0186, 0.3294, 2.5074], loads: vec![0.001, 0.1296 - 2e-12, 0.6] },
    ] {
        assert!(middle_row(&model, 0, &far).is_err(), "{far:?}");
    }

    // Of an even axis the upper middle is taken: index 4 / 2 = 2 of four slews
    let even = Grid { slews: vec![0.0186, 0.1, 0.3294, 2.5074], loads: vec![0.001, 0.1296, 0.6] };
    assert_eq!(middle_row(&model, 0, &even).unwrap(), 3);
}

#[test]
fn search_without_an_estimate_starts_at_the_smaller_end() {
    eprintln!("entry_searches: no estimate starts where |d| is smallest, with the end interval's slope");
    let samples = [Sample { vdd: 0.9, difference: -0.010 }, Sample { vdd: 1.0, difference: -0.006 }, Sample { vdd: 1.25, difference: -0.002 }];
    let searches = entry_searches(&samples, &[]).unwrap();
    assert_eq!(searches.len(), 1);
    assert_eq!(searches[0].start, 1.25);

    // (-0.002 + 0.006) / 0.25 = 0.016 ns/V
    close(searches[0].slope, 0.016, 1e-12);

    // Reversed, the low end is nearer zero
    let reversed = [Sample { vdd: 0.9, difference: 0.002 }, Sample { vdd: 1.25, difference: 0.010 }];
    assert_eq!(entry_searches(&reversed, &[]).unwrap()[0].start, 0.9);

    // One estimate starts there with the slope of its interval: (-0.002 + 0.006) / 0.25 = 0.016 ns/V
    let one = entry_searches(&samples, &[1.1]).unwrap();
    assert_eq!(one.len(), 1);
    assert_eq!(one[0].start, 1.1);
    close(one[0].slope, 0.016, 1e-12);

    // Two estimates give two searches
    assert_eq!(entry_searches(&samples, &[1.0, 1.2]).unwrap().iter().map(|s| s.start).collect::<Vec<_>>(), vec![1.0, 1.2]);
    assert!(entry_searches(&[], &[]).is_err());
}

fn bracket(low: f64, high: f64) -> Found {
    Found::Bracket { low: Sample { vdd: low, difference: -0.001 }, high: Sample { vdd: high, difference: 0.001 } }
}

#[test]
fn searches_that_meet_one_crossing_count_it_once() {
    eprintln!("distinct: two searches that end on overlapping brackets give one crossing");
    let merged = distinct(&[bracket(1.1438, 1.15), bracket(1.15, 1.1563), bracket(1.40, 1.4063)]);
    assert_eq!(merged, vec![bracket(1.1438, 1.15), bracket(1.40, 1.4063)]);

    // Two searches that both reach the span's ends without a crossing give one result
    let none = Found::None { low: Sample { vdd: 0.9, difference: -0.03 }, high: Sample { vdd: 1.65, difference: -0.01 } };
    assert_eq!(distinct(&[none.clone(), none.clone()]), vec![none]);
}

#[test]
fn offset_is_the_estimate_less_the_bracket_middle() {
    // 1.30 V against a bracket 1.2813 to 1.2875 V, middle 1.2844 V: +15.6 mV
    close(offset_mv(1.30, &bracket(1.2813, 1.2875)).unwrap(), 15.6, 1e-9);
    close(offset_mv(1.27, &bracket(1.2813, 1.2875)).unwrap(), -14.4, 1e-9);
    let none = Found::None { low: Sample { vdd: 0.9, difference: -0.03 }, high: Sample { vdd: 1.65, difference: -0.01 } };
    assert!(offset_mv(1.3, &none).is_none());
}

#[test]
fn corners_are_counted_against_the_direct_tables() {
    eprintln!("corner_counts: direct cold, hot and a tie against linear and DEIM picks");
    let cells = vec!["a".to_string(), "b".to_string()];
    let row_cells = vec!["a".to_string(), "a".to_string(), "a".to_string(), "b".to_string()];

    // cell_fall: row 0 cold slower by 10 ps, row 1 hot slower by 10 ps, row 2 within 0.2 ps (a tie), row 3 cold slower
    let direct_cold = vec![entry(0.2, 0.310, 0.1, 0.1), entry(0.2, 0.300, 0.1, 0.1), entry(0.2, 0.3001, 0.1, 0.1), entry(0.2, 0.5, 0.1, 0.1)];
    let direct_hot = vec![entry(0.2, 0.300, 0.1, 0.1), entry(0.2, 0.310, 0.1, 0.1), entry(0.2, 0.3003, 0.1, 0.1), entry(0.2, 0.4, 0.1, 0.1)];

    // Linear scaling says hot everywhere; DEIM follows the direct values but flips the tie
    let linear_cold: Vec<Entry> = direct_cold.iter().map(|_| entry(0.2, 0.30, 0.1, 0.1)).collect();
    let linear_hot: Vec<Entry> = direct_cold.iter().map(|_| entry(0.2, 0.31, 0.1, 0.1)).collect();
    let mut deim_hot = direct_hot.clone();
    deim_hot[2].cell_fall = 0.2999;
    let counts = corner_counts("tt", 1.0, Check::Setup, &cells, &row_cells, (&direct_cold, &direct_hot), (&linear_cold, &linear_hot), (&direct_cold, &deim_hot)).unwrap();
    assert_eq!(counts.len(), 8);
    let fall_a = counts.iter().find(|c| c.cell == "a" && c.kind == "cell_fall").unwrap();
    assert_eq!((fall_a.entries, fall_a.cold, fall_a.hot, fall_a.both), (3, 1, 1, 1));
    assert_eq!((fall_a.linear_hot, fall_a.linear_cold, fall_a.linear_wrong, fall_a.ebcor_wrong), (3, 0, 1, 0));
    assert_eq!((fall_a.ebcor_cold, fall_a.ebcor_hot), (2, 1));
    let fall_b = counts.iter().find(|c| c.cell == "b" && c.kind == "cell_fall").unwrap();
    assert_eq!((fall_b.entries, fall_b.cold, fall_b.linear_wrong, fall_b.ebcor_wrong), (1, 1, 1, 0));

    // Equal values everywhere else are ties, where no pick is wrong
    let rise_a = counts.iter().find(|c| c.cell == "a" && c.kind == "cell_rise").unwrap();
    assert_eq!((rise_a.both, rise_a.linear_wrong), (3, 0));

    // In the other order linear scaling says cold, and the wrong pick moves to row 1
    let counts = corner_counts("tt", 1.0, Check::Setup, &cells, &row_cells, (&direct_cold, &direct_hot), (&linear_hot, &linear_cold), (&direct_cold, &direct_hot)).unwrap();
    let fall_a = counts.iter().find(|c| c.cell == "a" && c.kind == "cell_fall").unwrap();
    assert_eq!((fall_a.linear_cold, fall_a.linear_wrong), (3, 1));
    let fall_b = counts.iter().find(|c| c.cell == "b" && c.kind == "cell_fall").unwrap();
    assert_eq!(fall_b.linear_wrong, 0);

    // A short table fails, cold or hot
    assert!(corner_counts("tt", 1.0, Check::Setup, &cells, &row_cells, (&direct_cold[..3], &direct_hot), (&linear_cold, &linear_hot), (&direct_cold, &direct_hot)).is_err());
    assert!(corner_counts("tt", 1.0, Check::Setup, &cells, &row_cells, (&direct_cold, &direct_hot[..3]), (&linear_cold, &linear_hot), (&direct_cold, &direct_hot)).is_err());
    let mut garbled = direct_hot.clone();
    garbled[0].cell_rise = f64::NAN;
    assert!(corner_counts("tt", 1.0, Check::Setup, &cells, &row_cells, (&direct_cold, &garbled), (&linear_cold, &linear_hot), (&direct_cold, &direct_hot)).is_err());

    // Each count names the process it was taken at
    let counts = corner_counts("ss", 1.0, Check::Setup, &cells, &row_cells, (&direct_cold, &direct_hot), (&linear_cold, &linear_hot), (&direct_cold, &direct_hot)).unwrap();
    assert!(counts.iter().all(|c| c.process == "ss"), "{:?}", counts.iter().map(|c| c.process.as_str()).collect::<Vec<_>>());
}

#[test]
fn a_hold_check_takes_the_faster_corner_as_worst() {
    eprintln!("corner_counts: a hold check names the smaller value, in both orders");
    let cells = vec!["a".to_string()];
    let row_cells = vec!["a".to_string(), "a".to_string(), "a".to_string()];

    // cell_fall at ff: row 0 cold 68.89 ps against hot 66.04 ps, row 1 the other way round, row 2 within the 0.69 ps share
    let direct_cold = vec![entry(0.2, 0.06889, 0.1, 0.1), entry(0.2, 0.06604, 0.1, 0.1), entry(0.2, 0.0660, 0.1, 0.1)];
    let direct_hot = vec![entry(0.2, 0.06604, 0.1, 0.1), entry(0.2, 0.06889, 0.1, 0.1), entry(0.2, 0.0665, 0.1, 0.1)];

    // Linear scaling makes hot the slower everywhere, so it is the faster corner nowhere
    let linear_cold: Vec<Entry> = direct_cold.iter().map(|_| entry(0.2, 0.060, 0.1, 0.1)).collect();
    let linear_hot: Vec<Entry> = direct_cold.iter().map(|_| entry(0.2, 0.070, 0.1, 0.1)).collect();
    let hold = corner_counts("ff", 1.2, Check::Hold, &cells, &row_cells, (&direct_cold, &direct_hot), (&linear_cold, &linear_hot), (&direct_cold, &direct_hot)).unwrap();
    let fall = hold.iter().find(|c| c.kind == "cell_fall").unwrap();
    assert_eq!(fall.check, Check::Hold);
    assert_eq!((fall.cold, fall.hot, fall.both), (1, 1, 1));
    assert_eq!((fall.linear_cold, fall.linear_hot, fall.linear_wrong), (3, 0, 1));
    // DEIM equal to the direct values breaks the tie of row 2 toward the faster cold side
    assert_eq!((fall.ebcor_cold, fall.ebcor_hot, fall.ebcor_wrong), (2, 1, 0));

    // The same tables under a setup check swap cold and hot, and the wrong linear pick moves to row 1
    let setup = corner_counts("ff", 1.2, Check::Setup, &cells, &row_cells, (&direct_cold, &direct_hot), (&linear_cold, &linear_hot), (&direct_cold, &direct_hot)).unwrap();
    let fall = setup.iter().find(|c| c.kind == "cell_fall").unwrap();
    assert_eq!((fall.cold, fall.hot, fall.both), (1, 1, 1));
    assert_eq!((fall.linear_cold, fall.linear_hot, fall.linear_wrong), (0, 3, 1));
    assert_eq!((fall.ebcor_cold, fall.ebcor_hot), (1, 2));

    // Row 0 alone: hold says hot and setup says cold
    let one = |check| corner_counts("ff", 1.2, check, &cells, &row_cells[..1], (&direct_cold[..1], &direct_hot[..1]), (&linear_cold[..1], &linear_hot[..1]), (&direct_cold[..1], &direct_hot[..1])).unwrap();
    let pick = |counts: Vec<ebcor::scaling::CornerCount>| counts.into_iter().find(|c| c.kind == "cell_fall").map(|c| (c.cold, c.hot)).unwrap();
    assert_eq!(pick(one(Check::Hold)), (0, 1));
    assert_eq!(pick(one(Check::Setup)), (1, 0));
}

#[test]
fn errors_are_in_units_of_the_bound() {
    eprintln!("kind_errors: 110 ps against 100 ps is 10 ps over a 5 ps bound, 2.0");
    let direct = vec![entry(0.100, 0.010, 0.1, 0.1), entry(0.200, 0.020, 0.1, 0.1), entry(0.300, 0.030, 0.1, 0.1)];
    let values = vec![entry(0.110, 0.011, 0.1, 0.1), entry(0.200, 0.020, 0.1, 0.1), entry(0.303, 0.030, 0.1, 0.1)];
    let errors = kind_errors(&values, &direct).unwrap();

    // cell_rise: 2.0, 0 and 3 ps over 15 ps = 0.2; median 0.2
    close(errors[0].0, 2.0, 1e-9);
    close(errors[0].1, 0.2, 1e-9);

    // cell_fall: 1 ps over the 2 ps floor is 0.5, then 0 and 0
    close(errors[1].0, 0.5, 1e-9);
    close(errors[1].1, 0.0, 1e-12);

    // Every kind has its own: a fall transition of 110 ps against 100 ps is 2.0, the rise transition 0
    let errors = kind_errors(&[entry(0.1, 0.01, 0.1, 0.11)], &[entry(0.1, 0.01, 0.1, 0.1)]).unwrap();
    assert_eq!(errors.len(), 4);
    close(errors[3].0, 2.0, 1e-9);
    assert_eq!(errors[2].0, 0.0);
    assert!(kind_errors(&values[..2], &direct).is_err());
}

#[test]
fn median_of_odd_and_even_counts() {
    assert_eq!(median(&[3.0, 1.0, 2.0]), 2.0);
    assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), 2.5);
    assert!(median(&[]).is_nan());
    assert!(median(&[1.0, f64::NAN]).is_nan());
    assert!(median(&[1.0, 2.0, f64::NAN]).is_nan());
}

fn timed(name: &str, expected: f64, fastest: f64, measure: &str) -> TimedCircuit {
    let circuit = PathCircuit {
        name: name.into(),
        path: "in ^ s1/A ^ s1/Y v".into(),
        cells: vec!["sg13g2_inv_2".into()],
        instances: vec!["xs1 n1 in vdd vss sg13g2_inv_2".into()],
        levels: Vec::new(),
        loads: vec![("n1".into(), 0.01)],
        nets: vec![("in".into(), true), ("n1".into(), false)],
        both_edges: true,
    };
    TimedCircuit { circuit, expected, fastest, edges: vec![(measure.into(), format!("{name} {measure}"))] }
}

#[test]
fn a_circuit_timed_at_several_points_runs_once() {
    eprintln!("distinct_circuits: one chain at two points keeps the larger delay and the smaller slew");
    let first = PointPaths { point: "p1".into(), circuits: vec![timed("chain a", 0.8, 0.05, "delay_first")], ..Default::default() };
    let second = PointPaths { point: "p2".into(), circuits: vec![timed("chain a", 1.2, 0.07, "delay_second"), timed("chain b", 0.5, 0.04, "delay_first")], ..Default::default() };
    let circuits = distinct_circuits(&[first, second]);
    assert_eq!(circuits.len(), 2);
    assert_eq!((circuits[0].expected, circuits[0].fastest), (1.2, 0.05));
    assert_eq!(circuits[0].edges.iter().map(|e| e.0.as_str()).collect::<Vec<_>>(), ["delay_first", "delay_second"]);
    assert_eq!(circuits[1].circuit.name, "chain b");

    // The same edge timed at two points is searched once
    let first = PointPaths { point: "p1".into(), circuits: vec![timed("chain a", 0.8, 0.05, "delay_first")], ..Default::default() };
    let second = PointPaths { point: "p2".into(), circuits: vec![timed("chain a", 1.2, 0.05, "delay_first")], ..Default::default() };
    assert_eq!(distinct_circuits(&[first, second])[0].edges.len(), 1);
}

#[test]
fn spread_gives_the_least_and_most_single_entry_factor() {
    eprintln!("temp_spread: two references scaled by k_temp 0.001 /C and 0.002 /C");
    let references = vec![ReferenceEntry { stimulus: stimulus("sg13g2_inv_2"), slew: 0.0186, load: 0.001 }, ReferenceEntry { stimulus: stimulus("sg13g2_inv_2"), slew: 2.5074, load: 0.001 }];
    let (base, kt) = ([0.1, 0.2], [0.001, 0.002]);
    let at = |dv: f64, dt: f64| (0..2).map(|i| { let v = base[i] * (1.0 - 0.8 * dv) * (1.0 + kt[i] * dt); entry(v, v, v, v) }).collect::<Vec<_>>();
    let runs = ReferenceRuns { base: at(0.0, 0.0), volt: vec![(1.5, at(0.3, 0.0))], temp: vec![(-40.0, at(0.0, -65.0)), (125.0, at(0.0, 100.0))] };
    let spread = temp_spread(&references, &runs).unwrap();
    close(spread[1].least, 0.001, 1e-12);
    close(spread[1].most, 0.002, 1e-12);
    assert_eq!((spread[1].least_at.clone(), spread[1].most_at.clone()), (references[0].label(), references[1].label()));

    // In the other order the least moves to the second entry
    let swapped = vec![references[1].clone(), references[0].clone()];
    let runs = ReferenceRuns { base: runs.base.iter().rev().copied().collect(), volt: runs.volt.iter().map(|(v, e)| (*v, e.iter().rev().copied().collect())).collect(), temp: runs.temp.iter().map(|(t, e)| (*t, e.iter().rev().copied().collect())).collect() };
    assert_eq!(temp_spread(&swapped, &runs).unwrap()[0].least_at, swapped[1].label());
}

fn sample_run() -> ebcor::run::Run {
    ebcor::run::Run::open(std::path::Path::new("flows/sample.toml"), 1, true).expect("opening the sample flow")
}

#[test]
fn temperatures_past_the_models_or_the_training_are_flagged() {
    eprintln!("flags: the sample trains -55 C to 70 C; -55 C is model extrapolation, 150 C both kinds");
    let run = sample_run();
    assert!(!outside_training(&run, -55.0) && !outside_training(&run, 70.0));
    assert!(outside_training(&run, -55.5) && outside_training(&run, 70.5));
    assert_eq!(flags(&run, -55.0).len(), 1);
    assert_eq!(flags(&run, 25.0).len(), 0);
    assert_eq!(flags(&run, 150.0).len(), 2);
    assert_eq!(row_flag(&run, &[-55.0, 125.0]), "model extrapolation at -55 C; basis extrapolation at 125 C");
    assert_eq!(row_flag(&run, &[25.0]), "no");
}

#[test]
fn a_pair_names_its_supply_to_a_tenth_of_a_millivolt() {
    eprintln!("entry_pair: 1.00004 V and 1.0 V write the same decks");
    let run = sample_run();
    let step = StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 };
    let (a, _) = entry_pair(&run.decks, "tt", &stimulus("sg13g2_inv_2"), 0.3294, 0.1296, 1.00004, step).unwrap();
    let (b, _) = entry_pair(&run.decks, "tt", &stimulus("sg13g2_inv_2"), 0.3294, 0.1296, 1.0, step).unwrap();
    assert_eq!(a.attempts, b.attempts);
}

#[test]
fn a_search_with_a_sweep_bisects_the_nearest_change() {
    eprintln!("Search seeded with a sweep: crossings at 1.2 and 1.5 V, start near 1.5 V");
    let hump = |v: f64| -(v - 1.2) * (v - 1.5);
    let mut search = Search::new(1.48, -0.3, SPAN).unwrap();
    for v in [0.9, 1.05, 1.2001, 1.35, 1.5001, 1.65] {
        search.take(v, hump(v)).unwrap();
    }
    let found = loop {
        match search.next() {
            ebcor::crossing::Next::Run(v) => search.take(v, hump(v)).unwrap(),
            ebcor::crossing::Next::Done(found) => break found,
        }
    };
    match found {
        Found::Bracket { low, high } => assert!(low.vdd <= 1.5 && 1.5 <= high.vdd && high.vdd - low.vdd <= 0.010 + 1e-9, "{low:?} {high:?}"),
        other => panic!("expected a bracket, got {other:?}"),
    }
    assert_eq!(ebcor::crossing::worst_corner(0.310, 0.300).unwrap(), Worst::Hot);
}

#[test]
fn each_swept_path_keeps_its_own_differences() {
    use ebcor::pool::Measures;
    use ebcor::stages::inversion::path_sweep;
    println!("two paths over 1.00, 1.10 and 1.20 V: one hot slower by 1, 2, 3 ps, the other cold slower by 5, 6, 7 ps, in both orders");
    let supplies = [1.0, 1.1, 1.2];
    let pair = |cold_ns: f64, hot_ns: f64| -> (Measures, Measures) {
        let measure = |ns: f64| Measures::from([("delay_first".to_string(), ns * 1e-9)]);
        (measure(cold_ns), measure(hot_ns))
    };
    let slower_hot: Vec<(Measures, Measures)> = [0.001, 0.002, 0.003].iter().map(|d| pair(0.5, 0.5 + d)).collect();
    let slower_cold: Vec<(Measures, Measures)> = [0.005, 0.006, 0.007].iter().map(|d| pair(0.8 + d, 0.8)).collect();
    let differences = |swept: &[(Measures, Measures)], c: usize| -> Vec<f64> {
        path_sweep(swept, c, &supplies, "delay_first").unwrap().iter().map(|s| (s.difference * 1e6).round() / 1e6).collect()
    };
    for (first, second) in [(&slower_hot, &slower_cold), (&slower_cold, &slower_hot)] {
        let swept: Vec<(Measures, Measures)> = first.iter().chain(second.iter()).cloned().collect();
        assert_eq!(differences(&swept, 0), differences(first, 0));
        assert_eq!(differences(&swept, 1), differences(second, 0));
        let supplies_of: Vec<f64> = path_sweep(&swept, 1, &supplies, "delay_first").unwrap().iter().map(|s| s.vdd).collect();
        assert_eq!(supplies_of, supplies);
    }
    assert_eq!(differences(&slower_hot, 0), [0.001, 0.002, 0.003]);
    assert_eq!(differences(&slower_cold, 0), [-0.005, -0.006, -0.007]);

    println!("a third path that was not swept, and a missing measurement, fail");
    assert!(path_sweep(&slower_hot, 1, &supplies, "delay_first").is_err());
    assert!(path_sweep(&slower_hot, 0, &supplies, "delay_second").is_err());
}
