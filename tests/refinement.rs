// Grid refinement checks of stimuli and default arcs

use ebcor::deck::Stimulus;
use ebcor::stages::grid::{arc_lists, midpoint_errors, midpoint_requests};
use ebcor::table::{Entry, Grid};
use std::collections::BTreeMap;

fn close(actual: f64, expected: f64) {
    assert!((actual - expected).abs() < 1e-9, "got {actual}, expected {expected}");
}

/// A cell_rise value with the other three kinds held at 1 ns, which interpolate exactly.
fn rise(value: f64) -> Entry {
    Entry { cell_rise: value, cell_fall: 1.0, rise_transition: 1.0, fall_transition: 1.0 }
}

fn xnor(side_b: bool) -> Stimulus {
    Stimulus { cell: "sg13g2_xnor2_1".into(), output: "Y".into(), related: "A".into(), side: BTreeMap::from([("B".to_string(), side_b)]), positive: side_b }
}

#[test]
fn midpoints_are_compared_with_the_mean_of_their_own_rows() {
    eprintln!("midpoint_errors: a 3x2 hand table whose rows all differ, each interval against its own two rows");
    let grid = Grid { slews: vec![0.1, 0.2, 0.4], loads: vec![0.01, 0.02] };
    assert_eq!(midpoint_requests(&xnor(false), &grid).len(), 6 + 4 + 3);

    // Rows (0.100 0.110), (0.140 0.160), (0.300 0.340). The slew midpoints of interval 0 are
    // simulated at 0.126 and 0.135 against means 0.120 and 0.135, those of interval 1 at 0.220 and
    // 0.240 against 0.220 and 0.250. The load midpoints of rows 0, 1 and 2 are 0.105, 0.150 and
    // 0.3264 against means 0.105, 0.150 and 0.320.
    let grid_values = [0.100, 0.110, 0.140, 0.160, 0.300, 0.340];
    let slew_mids = [0.126, 0.135, 0.220, 0.240];
    let load_mids = [0.105, 0.150, 0.3264];
    let values: Vec<Entry> = grid_values.iter().chain(&slew_mids).chain(&load_mids).map(|v| rise(*v)).collect();
    let (slews, loads) = midpoint_errors(&grid, &values).unwrap();

    // 0.006 / (5% of 0.126), 0.010 / (5% of 0.240) and 0.0064 / (5% of 0.3264)
    assert_eq!((slews.len(), loads.len()), (2, 1));
    close(slews[0], 0.006 / 0.0063);
    close(slews[1], 0.010 / 0.012);
    close(loads[0], 0.0064 / 0.01632);
}

#[test]
fn midpoint_requests_follow_the_order_that_the_errors_read() {
    eprintln!("midpoint_requests: grid entries, then slew midpoints at every load, then load midpoints at every slew");
    let grid = Grid { slews: vec![0.1, 0.2, 0.4], loads: vec![0.01, 0.02] };
    let requests = midpoint_requests(&xnor(false), &grid);
    let points: Vec<(f64, f64)> = requests.iter().map(|r| (r.1, r.2)).collect();

    // (0.1 + 0.2) / 2 = 0.15, (0.2 + 0.4) / 2 = 0.3 and (0.01 + 0.02) / 2 = 0.015
    let expected = [(0.1, 0.01), (0.1, 0.02), (0.2, 0.01), (0.2, 0.02), (0.4, 0.01), (0.4, 0.02), (0.15, 0.01), (0.15, 0.02), (0.3, 0.01), (0.3, 0.02), (0.1, 0.015), (0.2, 0.015), (0.4, 0.015)];
    assert_eq!(points.len(), expected.len());
    for (got, want) in points.iter().zip(expected) {
        close(got.0, want.0);
        close(got.1, want.1);
    }
}

#[test]
fn midpoint_errors_refuse_a_short_list_and_keep_a_nan() {
    eprintln!("midpoint_errors: 12 values for a 3x2 grid fail, and a NaN midpoint gives a NaN interval");
    let grid = Grid { slews: vec![0.1, 0.2, 0.4], loads: vec![0.01, 0.02] };
    let mut values: Vec<Entry> = (0..13).map(|n| rise(0.1 + 0.01 * n as f64)).collect();
    let err = midpoint_errors(&grid, &values[..12]).unwrap_err().to_string();
    assert!(err.contains("12 midpoint values") && err.contains("needs 13"), "{err}");
    let err = midpoint_errors(&grid, &[values.clone(), vec![rise(0.2)]].concat()).unwrap_err().to_string();
    assert!(err.contains("14 midpoint values") && err.contains("needs 13"), "{err}");
    let empty = Grid { slews: vec![], loads: vec![0.01] };
    assert!(midpoint_errors(&empty, &[]).unwrap_err().to_string().contains("no entries"));
    values[6] = rise(f64::NAN);
    let (slews, _) = midpoint_errors(&grid, &values).unwrap();
    assert!(slews[0].is_nan());
}

#[test]
fn a_default_that_bends_where_its_states_cross_fails_its_midpoint() {
    eprintln!("arc_lists: two states linear in slew cross inside the interval, so only their default misses");
    let grid = Grid { slews: vec![0.1, 0.3], loads: vec![0.01] };

    // B=0 rises 0.10 -> 0.30 ns and B=1 falls 0.30 -> 0.10 ns, both 0.20 ns at the midpoint.
    // Their largest is 0.30 at both ends and 0.20 in the middle, 0.10 / (5% of 0.20) = 10 bounds.
    let values = vec![vec![rise(0.10), rise(0.30), rise(0.20)], vec![rise(0.30), rise(0.10), rise(0.20)]];
    for (stimuli, values) in [(vec![xnor(false), xnor(true)], values.clone()), (vec![xnor(true), xnor(false)], values.into_iter().rev().collect())] {
        let arcs = arc_lists(&stimuli, &values).unwrap();
        let labels: Vec<&str> = arcs.iter().map(|(label, _)| label.as_str()).collect();
        assert_eq!(labels[2], "sg13g2_xnor2_1/A/default [default]");
        assert_eq!(labels[0], stimuli[0].label());
        let errors: Vec<f64> = arcs.iter().map(|(_, v)| midpoint_errors(&grid, v).unwrap().0[0]).collect();
        close(errors[0], 0.0);
        close(errors[1], 0.0);
        close(errors[2], 10.0);
    }
}

#[test]
fn arc_lists_refuse_members_of_unequal_length() {
    eprintln!("arc_lists: a default over value lists of 3 and 2 entries fails with the arc named");
    let values = vec![vec![rise(0.1), rise(0.2), rise(0.3)], vec![rise(0.1), rise(0.2)]];
    let err = format!("{:#}", arc_lists(&[xnor(false), xnor(true)], &values).unwrap_err());
    assert!(err.contains("sg13g2_xnor2_1/A/default"), "{err}");
}
