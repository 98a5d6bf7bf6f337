// Flow stage checks

use ebcor::deck::{StepRule, Stimulus};
use ebcor::logic::when_of;
use ebcor::lookup::lookup_entry;
use ebcor::model::{Family, Model, centre_requests, deim_rows, full_requests, rebuild, rows_of};
use ebcor::pending::{Miss, own_keys, pending_faults, pending_rows};
use ebcor::score::{entry_error, worst_of};
use ebcor::stages::grid::{GridResult, Split, split_axis, within_share};
use ebcor::stages::step::step_change_pct;
use ebcor::stages::verify::{Verification, gate, misses};
use ebcor::table::{mix, tables_of};
use ebcor::table::{Entry, Grid};
use std::collections::BTreeMap;
use std::panic::catch_unwind;

fn close(actual: f64, expected: f64, tolerance: f64) {
    assert!((actual - expected).abs() <= tolerance, "got {actual}, expected {expected} within {tolerance}");
}

fn entry(cell_rise: f64, cell_fall: f64, rise_transition: f64, fall_transition: f64) -> Entry {
    Entry { cell_rise, cell_fall, rise_transition, fall_transition }
}

fn close_axis(actual: &[f64], expected: &[f64]) {
    assert_eq!(actual.len(), expected.len(), "axis {actual:?}, expected {expected:?}");
    for (a, e) in actual.iter().zip(expected) {
        close(*a, *e, 1e-10);
    }
}

// split point

#[test]
fn split_point_is_geometric_mean_for_positive_ends() {
    eprintln!("split_point: geometric mean of 1 fF and 46.8 fF, arithmetic mean from 0");

    // sqrt(0.001 * 0.0468) = sqrt(4.68e-5) = 0.0068410525
    close(Split::Geometric.point(0.001, 0.0468), 0.0068410525, 1e-10);

    // (0 + 0.0468) / 2 = 0.0234
    close(Split::Geometric.point(0.0, 0.0468), 0.0234, 1e-15);
}

#[test]
fn slews_split_at_the_midpoint_and_loads_at_the_geometric_mean() {
    eprintln!("split: slew axis at (a + b) / 2, load axis at sqrt(a * b)");

    // (0.0186 + 0.0966) / 2 = 0.0576, against sqrt(0.0186 * 0.0966) = 0.0423882
    close(Split::Arithmetic.point(0.0186, 0.0966), 0.0576, 1e-12);
    assert_eq!(ebcor::stages::grid::SLEW_SPLIT, Split::Arithmetic);
    assert_eq!(ebcor::stages::grid::LOAD_SPLIT, Split::Geometric);
    let (axis, _) = split_axis(&[0.0186, 0.0966, 0.174], &[0.5, 0.1], 13, Split::Arithmetic);
    close_axis(&axis, &[0.0186, 0.0576, 0.0966, 0.174]);
}

// axis splitting

const LOADS: [f64; 3] = [0.001, 0.0468, 0.1872];

#[test]
fn split_axis_splits_only_past_the_share() {
    eprintln!("split_axis: an interval at exactly 0.4 stays, one at 0.4 + 1e-9 is split");

    // 0.4 is not above SHARE, so nothing is split
    let (axis, fits) = split_axis(&LOADS, &[0.4, 0.4], 13, Split::Geometric);
    assert_eq!(axis, LOADS.to_vec());
    assert!(fits);

    // sqrt(0.0468 * 0.1872) = 2 * 0.0468 = 0.0936
    let (axis, fits) = split_axis(&LOADS, &[0.4, 0.4 + 1e-9], 13, Split::Geometric);
    close_axis(&axis, &[0.001, 0.0468, 0.0936, 0.1872]);
    assert!(fits);
}

#[test]
fn split_axis_splits_the_worse_interval_in_both_orders() {
    eprintln!("split_axis: room for one point goes to the worse interval whichever comes first");

    // budget 4 - 3 points = room 1, worse first: sqrt(0.001 * 0.0468) = 0.0068410525
    let (axis, fits) = split_axis(&LOADS, &[0.9, 0.5], 4, Split::Geometric);
    close_axis(&axis, &[0.001, 0.0068410525, 0.0468, 0.1872]);
    assert!(!fits);

    // worse last: sqrt(0.0468 * 0.1872) = 0.0936
    let (axis, fits) = split_axis(&LOADS, &[0.5, 0.9], 4, Split::Geometric);
    close_axis(&axis, &[0.001, 0.0468, 0.0936, 0.1872]);
    assert!(!fits);
}

#[test]
fn split_axis_reports_whether_the_room_sufficed() {
    eprintln!("split_axis: fits at exactly the room, not past it");

    // 2 failing, room 5 - 3 = 2: both split
    let (axis, fits) = split_axis(&LOADS, &[0.9, 0.5], 5, Split::Geometric);
    assert_eq!(axis.len(), 5);
    close(axis[1], 0.0068410525, 1e-10);
    close(axis[3], 0.0936, 1e-12);
    assert!(fits);

    // 2 failing, room 4 - 3 = 1
    let (axis, fits) = split_axis(&LOADS, &[0.9, 0.5], 4, Split::Geometric);
    assert_eq!(axis.len(), 4);
    assert!(!fits);

    // 1 failing, room 0 because the budget is below the axis length
    let (axis, fits) = split_axis(&LOADS, &[0.5, 0.1], 2, Split::Geometric);
    assert_eq!(axis, LOADS.to_vec());
    assert!(!fits);
}

#[test]
fn split_axis_uses_arithmetic_mean_from_zero() {
    eprintln!("split_axis: an interval that starts at 0 is split at its midpoint");

    // (0 + 0.01) / 2 = 0.005
    let (axis, fits) = split_axis(&[0.0, 0.01, 0.05], &[0.5, 0.1], 13, Split::Geometric);
    close_axis(&axis, &[0.0, 0.005, 0.01, 0.05]);
    assert!(fits);
}

#[test]
fn split_axis_rejects_short_errors() {
    eprintln!("split_axis: one error for a three-point axis must not give a result");

    // Catch the panic, because a panic is also a refusal.
    let outcome = catch_unwind(|| split_axis(&LOADS, &[0.9], 13, Split::Geometric));
    assert!(outcome.is_err(), "split_axis returned {:?} for 1 error on 2 intervals", outcome.unwrap());
}

// time-step change

#[test]
fn step_change_uses_the_fine_value_and_the_2ps_floor() {
    eprintln!("step_change_pct: share of the fine value, at least 2 ps");

    // |0.1003 - 0.1| / 0.1 * 100 = 0.3%
    close(step_change_pct(&entry(0.1003, 0.05, 0.08, 0.06), &entry(0.1, 0.05, 0.08, 0.06)), 0.3, 1e-9);

    // 1 ps value, change 0.01 ps: 0.00001 / max(0.001, 0.002) * 100 = 0.5%
    close(step_change_pct(&entry(0.05, 0.00101, 0.08, 0.06), &entry(0.05, 0.001, 0.08, 0.06)), 0.5, 1e-9);

    // negative delay: 0.00001 / 0.004 * 100 = 0.25%
    close(step_change_pct(&entry(-0.00401, 0.05, 0.08, 0.06), &entry(-0.004, 0.05, 0.08, 0.06)), 0.25, 1e-9);
}

#[test]
fn step_change_takes_the_worst_quantity_in_both_orders() {
    eprintln!("step_change_pct: worst of the four quantities, worst last and worst first");
    let fine = entry(0.05, 0.04, 0.08, 0.06);

    // 0.2%, 0.1%, 0.05%, 0.3%: worst 0.3% in fall_transition
    let coarse = entry(0.0501, 0.04004, 0.08004, 0.06018);
    close(step_change_pct(&coarse, &fine), 0.3, 1e-9);

    // 0.3%, 0.1%, 0.05%, 0.2%: worst 0.3% in cell_rise
    let coarse = entry(0.05015, 0.04004, 0.08004, 0.06012);
    close(step_change_pct(&coarse, &fine), 0.3, 1e-9);

    // 0%, 0%, 0.4%, 0%: worst 0.4% in rise_transition
    let coarse = entry(0.05, 0.04, 0.08032, 0.06);
    close(step_change_pct(&coarse, &fine), 0.4, 1e-9);
}

#[test]
fn step_change_rejects_nan() {
    eprintln!("step_change_pct: a NaN quantity must not read as converged");
    let fine = entry(0.05, 0.04, 0.08, 0.06);
    let change = step_change_pct(&entry(0.05, f64::NAN, 0.08, 0.06), &fine);
    assert!(change.is_nan() || change >= 0.3, "NaN cell_fall gave {change}%");
}

// entry error

#[test]
fn entry_error_is_in_units_of_the_bound() {
    eprintln!("entry_error: bound is max(5%, 2 ps) of the reference");

    // |0.1025 - 0.1| / (0.05 * 0.1) = 0.0025 / 0.005 = 0.5
    close(entry_error(&entry(0.1025, 0.02, 0.03, 0.2), &entry(0.1, 0.02, 0.03, 0.2)), 0.5, 1e-9);

    // |0.0112 - 0.01| / max(0.0005, 0.002) = 0.6, not 2.4
    close(entry_error(&entry(0.1, 0.0112, 0.03, 0.2), &entry(0.1, 0.01, 0.03, 0.2)), 0.6, 1e-9);
}

#[test]
fn entry_error_takes_the_worst_kind_in_both_orders() {
    eprintln!("entry_error: worst of the four kinds, worst last and worst first");
    let reference = entry(0.1, 0.02, 0.03, 0.2);

    // 0.0025/0.005 = 0.5, 0.0012/0.002 = 0.6, 0.0007/0.002 = 0.35, 0.008/0.01 = 0.8
    close(entry_error(&entry(0.1025, 0.0212, 0.0293, 0.192), &reference), 0.8, 1e-9);

    // 0.0045/0.005 = 0.9, 0.0012/0.002 = 0.6, 0.0007/0.002 = 0.35, 0.003/0.01 = 0.3
    close(entry_error(&entry(0.0955, 0.0212, 0.0293, 0.203), &reference), 0.9, 1e-9);

    // 0, 0, 0.0014/0.002 = 0.7, 0
    close(entry_error(&entry(0.1, 0.02, 0.0314, 0.2), &reference), 0.7, 1e-9);
}

#[test]
fn entry_error_at_and_past_one() {
    eprintln!("entry_error: exactly one bound and just past it");

    // 0.002 / max(0, 0.002) = 1 exactly
    assert_eq!(entry_error(&entry(0.002, 0.03, 0.03, 0.2), &entry(0.0, 0.03, 0.03, 0.2)), 1.0);

    // 0.00201 / 0.002 = 1.005
    let error = entry_error(&entry(0.1, 0.03, 0.03, 0.2), &entry(0.1, 0.03, 0.03201, 0.2));
    close(error, 1.005, 1e-9);
    assert!(error > 1.0);

    // 0.01001 / (0.05 * 0.2) = 1.001
    let error = entry_error(&entry(0.1, 0.03, 0.03, 0.21001), &entry(0.1, 0.03, 0.03, 0.2));
    close(error, 1.001, 1e-9);
    assert!(error > 1.0);
}

#[test]
fn entry_error_rejects_nan() {
    eprintln!("entry_error: a NaN value must not read as within the bound");
    let reference = entry(0.1, 0.02, 0.03, 0.2);
    let error = entry_error(&entry(0.1, 0.02, f64::NAN, 0.2), &reference);
    assert!(error.is_nan() || error > 1.0, "NaN rise_transition gave {error} of the bound");
}

// worst error

#[test]
fn worst_of_picks_the_larger_in_both_orders() {
    eprintln!("worst_of: larger error with its position, either order, first of a tie");
    let low = (0.3, "inv_2 cell_rise slew 0.0187 load 0.001".to_string());
    let high = (0.7, "inv_2 fall_transition slew 1.885 load 0.1872".to_string());

    // max(0.3, 0.7) = 0.7
    assert_eq!(worst_of(&[low.clone(), high.clone()]), high);
    assert_eq!(worst_of(&[high.clone(), low.clone()]), high);

    // tie at 0.5 keeps the first
    let first = (0.5, "first".to_string());
    let second = (0.5, "second".to_string());
    assert_eq!(worst_of(&[first.clone(), second]), first);
}

#[test]
fn worst_of_empty_is_none() {
    eprintln!("worst_of: an empty list gives 0 at none");
    assert_eq!(worst_of(&[]), (0.0, "none".to_string()));
}

#[test]
fn worst_of_keeps_nan() {
    eprintln!("worst_of: a NaN error must not be skipped");
    let (worst, at) = worst_of(&[(f64::NAN, "garbled".to_string()), (0.2, "fine".to_string())]);
    assert!(worst.is_nan() || worst > 1.0, "NaN error gave {worst} at {at}");
}

// unseen-point gate

fn verification(target: &str, on_grid: f64, off_grid: f64) -> Verification {
    Verification {
        target: target.to_string(),
        process: "tt".into(),
        basis: "tt".into(),
        unseen: 40,
        worst_on_grid: on_grid,
        worst_on_grid_at: "on-grid entry".to_string(),
        centres: 36,
        worst_off_grid: off_grid,
        worst_off_grid_at: "cell centre".to_string(),
        full_point_runs: 49,
        prediction_runs: 9,
        arcs: Vec::new(),
        compared: 40,
        histograms: Vec::new(),
        uniform: None,
        per_cell: None,
        own_basis: None,
    }
}

#[test]
fn gate_passes_at_exactly_one() {
    eprintln!("gate: 1.0 of the bound on and off the grid passes");
    gate(&[verification("tt_1p20V_25C", 1.0, 1.0)]).unwrap();
}

#[test]
fn gate_fails_just_past_one_on_the_grid() {
    eprintln!("gate: 1.0 + 1e-9 on the grid fails");
    let error = gate(&[verification("tt_1p20V_25C", 1.0 + 1e-9, 0.5)]).unwrap_err().to_string();
    assert!(error.contains("unseen entry"), "{error}");
    assert!(!error.contains("cell centre"), "{error}");
}

#[test]
fn gate_fails_just_past_one_off_the_grid() {
    eprintln!("gate: 1.0 + 1e-9 off the grid fails");
    let error = gate(&[verification("tt_1p20V_25C", 0.5, 1.0 + 1e-9)]).unwrap_err().to_string();
    assert!(error.contains("cell centre"), "{error}");
    assert!(!error.contains("unseen entry"), "{error}");
}

#[test]
fn gate_fails_on_one_bad_point_in_either_order() {
    eprintln!("gate: one missed point among two fails, in either order");
    let good = verification("tt_1p20V_25C", 0.4, 0.6);
    let bad = verification("tt_1p35V_85C", 1.2, 0.6);
    assert!(gate(&[good.clone(), bad.clone()]).is_err());
    assert!(gate(&[bad, good]).is_err());
}

#[test]
fn gate_fails_on_nan() {
    eprintln!("gate: NaN on or off the grid fails");
    assert!(gate(&[verification("tt_1p20V_25C", f64::NAN, 0.5)]).is_err());
    assert!(gate(&[verification("tt_1p20V_25C", 0.5, f64::NAN)]).is_err());
}

#[test]
fn gate_fails_when_undecided() {
    eprintln!("gate: no verification point fails");
    let error = gate(&[]).unwrap_err().to_string();
    assert!(error.contains("undecided"), "{error}");
}

// DEIM rebuild

fn inverter() -> Stimulus {
    Stimulus { cell: "sg13g2_inv_2".to_string(), output: "Y".to_string(), related: "A".to_string(), side: BTreeMap::new(), positive: false }
}

fn family(kind: &str, tolerances: [f64; 4], indices: [usize; 2]) -> Family {
    Family {
        kind: kind.to_string(),
        k: 2,
        met: true,
        worst_by_k: vec![0.9, 0.3],
        energy: 0.999,
        amplification: 1.0,
        tolerances: tolerances.to_vec(),
        basis: vec![vec![1.0, 2.0], vec![3.0, 1.0], vec![2.0, 1.0], vec![0.0, 1.0]],
        indices: indices.to_vec(),
    }
}

/// One stimulus on a 2x2 grid with U = [[1, 2], [3, 1], [2, 1], [0, 1]] in every family.
fn model(families: Vec<Family>) -> Model {
    let grids = vec![Grid { slews: vec![0.0187, 1.885], loads: vec![0.001, 0.1872] }];
    Model {
        run: "stages-test".to_string(),
        digest: "none".to_string(),
        process: "tt".into(),
        snapshots: vec!["tt".into()],
        step: StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 },
        stimuli: vec![inverter()],
        rows: rows_of(&grids),
        grids,
        training: Vec::new(),
        reference: 0,
        interior: Vec::new(),
        families,
        cell_families: Vec::new(),
    }
}

fn rebuild_model() -> Model {
    model(vec![
        family("cell_rise", [0.002, 0.0025, 0.003, 0.004], [0, 2]),
        family("cell_fall", [0.003, 0.002, 0.005, 0.002], [2, 0]),
        family("rise_transition", [0.004, 0.006, 0.002, 0.005], [0, 2]),
        family("fall_transition", [0.002, 0.003, 0.004, 0.002], [2, 0]),
    ])
}

/// Rows 0 and 2 with scaled values (a, b) of (4, 5), (5, 4), (7, 5) and (10, 8).
fn rebuild_measured() -> BTreeMap<usize, Entry> {
    let mut measured = BTreeMap::new();

    // a * tol[0]: 4 * 0.002, 5 * 0.003, 7 * 0.004, 10 * 0.002
    measured.insert(0, entry(0.008, 0.015, 0.028, 0.020));

    // b * tol[2]: 5 * 0.003, 4 * 0.005, 5 * 0.002, 8 * 0.004
    measured.insert(2, entry(0.015, 0.020, 0.010, 0.032));
    measured
}

#[test]
fn rebuild_keeps_measured_rows_and_solves_the_others() {
    eprintln!("rebuild: f = U (P^T U)^-1 f_P in scaled units on a 2x2 grid");
    let model = rebuild_model();
    let measured = rebuild_measured();
    let rebuilt = rebuild(&model, &measured).unwrap();
    assert_eq!(rebuilt.len(), 4);

    // Compare the simulated rows bit for bit.
    assert_eq!(rebuilt[0], measured[&0]);
    assert_eq!(rebuilt[2], measured[&2]);

    // P^T U = [[1, 2], [2, 1]], c = [(2b - a) / 3, (2a - b) / 3], row 1 = 3 c0 + c1, row 3 = c1
    // cell_rise (4, 5): c = (2, 1), row 1 = 7 * 0.0025 = 0.0175, row 3 = 1 * 0.004 = 0.004
    close(rebuilt[1].cell_rise, 0.0175, 1e-12);
    close(rebuilt[3].cell_rise, 0.004, 1e-12);

    // cell_fall (5, 4): c = (1, 2), row 1 = 5 * 0.002 = 0.010, row 3 = 2 * 0.002 = 0.004
    close(rebuilt[1].cell_fall, 0.010, 1e-12);
    close(rebuilt[3].cell_fall, 0.004, 1e-12);

    // rise_transition (7, 5): c = (1, 3), row 1 = 6 * 0.006 = 0.036, row 3 = 3 * 0.005 = 0.015
    close(rebuilt[1].rise_transition, 0.036, 1e-12);
    close(rebuilt[3].rise_transition, 0.015, 1e-12);

    // fall_transition (10, 8): c = (2, 4), row 1 = 10 * 0.003 = 0.030, row 3 = 4 * 0.002 = 0.008
    close(rebuilt[1].fall_transition, 0.030, 1e-12);
    close(rebuilt[3].fall_transition, 0.008, 1e-12);
}

#[test]
fn rebuild_rejects_nan_measurement() {
    eprintln!("rebuild: a NaN measured value fails");
    let model = rebuild_model();
    let mut measured = rebuild_measured();
    measured.get_mut(&2).unwrap().fall_transition = f64::NAN;
    assert!(rebuild(&model, &measured).is_err());
}

#[test]
fn rebuild_refuses_missing_row() {
    eprintln!("rebuild: a DEIM row without a measurement gives no result");
    let model = rebuild_model();
    let mut measured = rebuild_measured();
    measured.remove(&2);

    // Catch the panic, because a panic is also a refusal.
    let outcome = catch_unwind(|| rebuild(&model, &measured));
    assert!(!matches!(outcome, Ok(Ok(_))), "rebuild gave values without row 2");
}

// DEIM rows

#[test]
fn deim_rows_are_the_sorted_union() {
    eprintln!("deim_rows: union of the families' indices, sorted, no repeats");
    let mut families = vec![
        family("cell_rise", [0.002; 4], [3, 1]),
        family("cell_fall", [0.002; 4], [1, 2]),
        family("rise_transition", [0.002; 4], [2, 3]),
        family("fall_transition", [0.002; 4], [0, 3]),
    ];

    // {3, 1} + {1, 2} + {2, 3} + {0, 3} = [0, 1, 2, 3]
    assert_eq!(deim_rows(&model(families.clone())), vec![0, 1, 2, 3]);

    // {3, 1} + {3, 1} + {3, 1} + {3, 1} = [1, 3]
    for family in &mut families {
        family.indices = vec![3, 1];
    }
    assert_eq!(deim_rows(&model(families)), vec![1, 3]);
}

// when string

#[test]
fn when_of_a21oi_side_state() {
    eprintln!("when_of: A1 high, A2 low gives A1&!A2");
    let mut side = BTreeMap::new();
    side.insert("A2".to_string(), false);
    side.insert("A1".to_string(), true);
    let stimulus = Stimulus { cell: "sg13g2_a21oi_1".to_string(), output: "Y".to_string(), related: "B1".to_string(), side, positive: false };
    assert_eq!(when_of(&stimulus), "A1&!A2");
}

// tables and lookup

fn lookup_grid() -> Grid {
    Grid { slews: vec![0.01, 0.1, 0.5], loads: vec![0.001, 0.01, 0.05] }
}

/// Row-major entries, slew outer, with every kind and every corner different.
fn lookup_values() -> Vec<Entry> {
    let cell_rise = [[0.010, 0.020, 0.060], [0.030, 0.045, 0.100], [0.080, 0.110, 0.180]];
    let cell_fall = [[0.012, 0.018, 0.050], [0.025, 0.040, 0.090], [0.070, 0.095, 0.160]];
    let rise_transition = [[0.015, 0.030, 0.120], [0.050, 0.070, 0.150], [0.130, 0.160, 0.260]];
    let fall_transition = [[0.011, 0.025, 0.090], [0.040, 0.060, 0.130], [0.110, 0.140, 0.220]];
    let mut values = Vec::new();
    for i in 0..3 {
        for j in 0..3 {
            values.push(entry(cell_rise[i][j], cell_fall[i][j], rise_transition[i][j], fall_transition[i][j]));
        }
    }
    values
}

#[test]
fn tables_of_splits_entries_by_kind() {
    eprintln!("tables_of: four tables, values[i][j] at slew i and load j");
    let grid = lookup_grid();
    let tables = tables_of(&grid, &lookup_values());
    assert_eq!(tables.len(), 4);
    for table in &tables {
        assert_eq!(table.grid, grid);
    }

    // entry 2 * 3 + 1 = 7 holds slew 0.5, load 0.01
    assert_eq!(tables[0].values[2][1], 0.110);
    assert_eq!(tables[1].values[2][1], 0.095);
    assert_eq!(tables[2].values[2][1], 0.160);
    assert_eq!(tables[3].values[2][1], 0.140);

    // entry 0 * 3 + 2 = 2 holds slew 0.01, load 0.05
    assert_eq!(tables[0].values[0][2], 0.060);
    assert_eq!(tables[3].values[0][2], 0.090);
}

#[test]
fn lookup_entry_in_the_last_interval_of_both_axes() {
    eprintln!("lookup_entry: slew 0.2, load 0.034 inside the last cell, each kind from its own table");
    let tables = tables_of(&lookup_grid(), &lookup_values());
    let looked = lookup_entry(&tables, 0.2, 0.034).unwrap();

    // dx1 = (0.2 - 0.1) / 0.4 = 0.25, dx2 = (0.034 - 0.01) / 0.04 = 0.6
    // weights: y[1][1] 0.75 * 0.4 = 0.3, y[1][2] 0.75 * 0.6 = 0.45, y[2][1] 0.25 * 0.4 = 0.1, y[2][2] 0.25 * 0.6 = 0.15

    // 0.3 * 0.045 + 0.45 * 0.100 + 0.1 * 0.110 + 0.15 * 0.180 = 0.0965
    close(looked.cell_rise, 0.0965, 1e-12);

    // 0.3 * 0.040 + 0.45 * 0.090 + 0.1 * 0.095 + 0.15 * 0.160 = 0.086
    close(looked.cell_fall, 0.086, 1e-12);

    // 0.3 * 0.070 + 0.45 * 0.150 + 0.1 * 0.160 + 0.15 * 0.260 = 0.1435
    close(looked.rise_transition, 0.1435, 1e-12);

    // 0.3 * 0.060 + 0.45 * 0.130 + 0.1 * 0.140 + 0.15 * 0.220 = 0.1235
    close(looked.fall_transition, 0.1235, 1e-12);
}

#[test]
fn lookup_entry_rejects_garbled_input() {
    eprintln!("lookup_entry: NaN slew, NaN load and too few tables fail");
    let tables = tables_of(&lookup_grid(), &lookup_values());
    assert!(lookup_entry(&tables, f64::NAN, 0.034).is_err());
    assert!(lookup_entry(&tables, 0.2, f64::NAN).is_err());

    // Catch the panic, because a panic is also a refusal.
    let outcome = catch_unwind(|| lookup_entry(&tables[..3], 0.2, 0.034));
    assert!(!matches!(outcome, Ok(Ok(_))), "lookup gave an entry from three tables");
}

#[test]
fn tables_of_refuses_too_few_entries() {
    eprintln!("tables_of: 8 entries for a 3x3 grid give no tables");
    let values = lookup_values();

    // Catch the panic, because a panic is also a refusal.
    let outcome = catch_unwind(|| tables_of(&lookup_grid(), &values[..8]));
    assert!(outcome.is_err(), "tables_of built tables from 8 entries");
}

#[test]
fn tables_of_refuses_too_many_entries() {
    eprintln!("tables_of: 10 entries for a 3x3 grid give no tables");
    let mut values = lookup_values();
    values.push(entry(0.2, 0.2, 0.3, 0.3));

    // Catch the panic, because a panic is also a refusal.
    let outcome = catch_unwind(|| tables_of(&lookup_grid(), &values));
    assert!(outcome.is_err(), "tables_of built tables from 10 entries");
}

// Shares not met

fn grid_result(cell: &str, worst_centre: f64) -> GridResult {
    GridResult {
        cell: cell.to_string(),
        grid: Grid { slews: vec![0.0186, 2.5074], loads: vec![0.001, 0.6] },
        rounds: 3,
        worst_centre,
        worst_centre_at: "centre".to_string(),
        within_budget: true,
        accepted: within_share(worst_centre),
    }
}

#[test]
fn within_share_at_and_past_the_limit() {
    eprintln!("within_share: 0.4 meets the share, 0.4 + 1e-9 and NaN do not");
    assert!(within_share(0.4));
    assert!(!within_share(0.4 + 1e-9));
    assert!(!within_share(f64::NAN));
}

#[test]
fn misses_name_each_grid_and_family_past_its_share() {
    eprintln!("misses: one grid past the share and one family unmet give two keys");
    let grids = vec![grid_result("sg13g2_inv_2", 0.4), grid_result("sg13g2_buf_8", 0.405)];
    let mut unmet = family("cell_fall", [0.002; 4], [0, 2]);
    unmet.met = false;

    // worst_by_k of the test family is (0.9, 0.3), so k = 2 reads 0.300
    let found = misses("sample", &grids, &[model(vec![family("cell_rise", [0.002; 4], [0, 2]), unmet])], &[]);
    let keys: Vec<&str> = found.iter().map(|miss| miss.key.as_str()).collect();
    assert_eq!(keys, ["ebcor:sample:grid:sg13g2_buf_8", "ebcor:sample:family:cell_fall"]);
    assert_eq!(found[0].figure, 0.405);
    assert_eq!(found[1].figure, 0.3);
    assert!(found[0].reason.contains("0.405 of the bound"), "{}", found[0].reason);
    assert!(found[1].reason.contains("0.300 of the bound") && found[1].reason.contains("k = 2"), "{}", found[1].reason);
}

fn miss(key: &str, figure: f64) -> Miss {
    Miss { key: key.to_string(), figure, reason: String::new() }
}

#[test]
fn pending_rows_skip_comments_and_blank_lines() {
    eprintln!("pending_rows: key first, reason after the first space");
    let rows = pending_rows("ebcor:sample:grid:sg13g2_inv_2  reaches 0.625\n# ebcor:sample:family:cell_fall\n\nlone_key\n");
    assert_eq!(rows, [("ebcor:sample:grid:sg13g2_inv_2", "reaches 0.625"), ("lone_key", "")]);
}

#[test]
fn pending_list_in_step_with_the_misses() {
    eprintln!("pending_faults: every miss listed with its figure, and no own row left over");
    let found = vec![miss("ebcor:sample:grid:sg13g2_inv_2", 0.6249), miss("ebcor:sample:family:cell_fall", 0.584)];
    let pending = "ebcor:sample:family:cell_fall  leave-one-out 0.584 of the bound\nebcor:sample:grid:sg13g2_inv_2  reaches 0.625 (share 0.40)\nebcor:stage:paths  not built yet\n";
    assert!(pending_faults(&found, pending, &own_keys("sample", &[])).is_empty(), "{:?}", pending_faults(&found, pending, &own_keys("sample", &[])));
}

#[test]
fn pending_list_out_of_step_fails() {
    eprintln!("pending_faults: a missing row, a wrong figure, a prefix key and a stale own row each fail");
    let found = vec![miss("ebcor:sample:grid:sg13g2_inv_2", 0.625)];

    // 0.62 is not 0.625 to three decimals, and 10.625 is not 0.625
    assert_eq!(pending_faults(&found, "", &own_keys("sample", &[])).len(), 1);
    assert_eq!(pending_faults(&found, "ebcor:sample:grid:sg13g2_inv_2  reaches 0.62\n", &own_keys("sample", &[])), ["ebcor:sample:grid:sg13g2_inv_2 does not quote its figure 0.625"]);
    assert_eq!(pending_faults(&found, "ebcor:sample:grid:sg13g2_inv_2  reaches 10.625\n", &own_keys("sample", &[])).len(), 1);
    assert_eq!(pending_faults(&found, "ebcor:sample:grid:sg13g2_inv_2x  reaches 0.625\n", &own_keys("sample", &[])).len(), 2);

    // An own row whose miss is gone stands for nothing
    let stale = "ebcor:sample:grid:sg13g2_inv_2  reaches 0.625\nebcor:sample:family:rise_transition  0.910\n";
    assert_eq!(pending_faults(&found, stale, &own_keys("sample", &[])), ["ebcor:sample:family:rise_transition stands for no miss of this run"]);
    assert_eq!(pending_faults(&[], "ebcor:sample:grid:sg13g2_buf_8  0.405\n", &own_keys("sample", &[])).len(), 1);
}

// Request order

#[test]
fn mix_weights_each_quantity_on_its_own() {
    eprintln!("mix: a quarter of the way from a to b, for each of the four quantities");

    // 0.1 + 0.25 * (0.5 - 0.1) = 0.2, 0.2 + 0.25 * (0.6 - 0.2) = 0.3, and so on
    let value = mix(&entry(0.1, 0.2, 0.3, 0.4), &entry(0.5, 0.6, 0.9, 0.0), 0.25);
    close(value.cell_rise, 0.2, 1e-12);
    close(value.cell_fall, 0.3, 1e-12);
    close(value.rise_transition, 0.45, 1e-12);
    close(value.fall_transition, 0.3, 1e-12);
}

#[test]
fn full_requests_run_slew_outer_as_tables_of_reads_them() {
    eprintln!("full_requests: slew outer and load inner, the layout of tables_of");
    let grid = Grid { slews: vec![0.0186, 0.0966], loads: vec![0.001, 0.0468, 0.078] };
    let requests = full_requests(&inverter(), &grid);
    let points: Vec<(f64, f64)> = requests.iter().map(|(_, slew, load)| (*slew, *load)).collect();
    assert_eq!(points, [(0.0186, 0.001), (0.0186, 0.0468), (0.0186, 0.078), (0.0966, 0.001), (0.0966, 0.0468), (0.0966, 0.078)]);
}

#[test]
fn centre_requests_sit_at_each_cell_centre() {
    eprintln!("centre_requests: one request at the arithmetic centre of each grid cell");
    let grid = Grid { slews: vec![0.0186, 0.0966, 0.174], loads: vec![0.001, 0.0468] };
    let requests = centre_requests(&inverter(), &grid);
    let points: Vec<(f64, f64)> = requests.iter().map(|(_, slew, load)| (*slew, *load)).collect();

    // (0.0186 + 0.0966) / 2 = 0.0576, (0.0966 + 0.174) / 2 = 0.1353, (0.001 + 0.0468) / 2 = 0.0239
    assert_eq!(points.len(), 2);
    close(points[0].0, 0.0576, 1e-12);
    close(points[1].0, 0.1353, 1e-12);
    close(points[0].1, 0.0239, 1e-12);
    close(points[1].1, 0.0239, 1e-12);
}
