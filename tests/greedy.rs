// Greedy snapshots on hand-made snapshot matrices

use ebcor::greedy::{Candidate, FLOOR_RATIO, Greedy, LEAST_UNCHOSEN, MOST_SNAPSHOTS, Start, Stop, greedy, kind_basis, rebuild_errors, score_kind};
use ebcor::table::{Entry, KINDS};

const ROWS: usize = 24;

fn same(value: f64) -> Entry {
    Entry { cell_rise: value, cell_fall: value, rise_transition: value, fall_transition: value }
}

/// Two shapes that span the own process: rising and falling ramps, every value positive.
fn shape(which: usize, row: usize) -> f64 {
    match which {
        0 => 1.0 + 0.05 * row as f64,
        _ => 2.0 - 0.03 * row as f64,
    }
}

/// A column a * shape 0 + b * shape 1.
fn in_span(a: f64, b: f64) -> Vec<f64> {
    (0..ROWS).map(|r| a * shape(0, r) + b * shape(1, r)).collect()
}

/// The spike that gives an error of `error` bounds at `row` of a column whose value there is v:
/// the direct value is v + d and the rebuild v, so error = d / (0.05 (v + d)), d = 0.05 error v / (1 - 0.05 error).
fn spike(column: &[f64], row: usize, error: f64) -> f64 {
    0.05 * error * column[row] / (1.0 - 0.05 * error)
}

/// A column in the span with a spike of the given error at one row.
fn outside(a: f64, b: f64, row: usize, error: f64) -> Vec<f64> {
    let mut column = in_span(a, b);
    column[row] += spike(&column, row, error);
    column
}

/// The own snapshots: four columns of rank 2.
fn base() -> Vec<Vec<Entry>> {
    [(1.0, 0.0), (0.0, 1.0), (1.0, 1.0), (1.0, 0.5)].iter().map(|(a, b)| in_span(*a, *b).into_iter().map(same).collect()).collect()
}

/// Fillers in the span, which must never be taken.
fn fillers(count: usize) -> Vec<Vec<f64>> {
    (0..count).map(|n| in_span(0.5 + 0.25 * n as f64, 1.0)).collect()
}

fn run_greedy(truth: &[Vec<f64>], check_rows: Vec<usize>) -> anyhow::Result<Greedy> {
    run_greedy_at(truth, check_rows, 0.4)
}

fn run_greedy_at(truth: &[Vec<f64>], check_rows: Vec<usize>, share: f64) -> anyhow::Result<Greedy> {
    let tolerances = vec![vec![0.01; ROWS]; KINDS.len()];
    let base = base();
    let start = Start {
        process: "ss",
        base: &base,
        tolerances: &tolerances,
        labels: (0..truth.len()).map(|n| format!("c{n}")).collect(),
        check_rows,
        max_order: 16,
        share,
        floors: vec![0.1; KINDS.len()],
    };
    greedy(&start, |requests| Ok(requests.iter().map(|(c, rows)| rows.iter().map(|r| same(truth[*c][*r])).collect()).collect()))
}

fn all_rows() -> Vec<usize> {
    (0..ROWS).collect()
}

#[test]
fn a_candidate_outside_the_span_is_taken_and_none_inside_it() {
    println!("greedy: five candidates in the span and one with a spike of 3 bounds at row 7");
    let mut truth = fillers(5);
    truth.insert(2, outside(2.0, 0.3, 7, 3.0));
    let result = run_greedy(&truth, all_rows()).unwrap();
    assert_eq!(result.chosen, [2]);
    assert_eq!(result.stop, Stop::Met);
    let first = result.rounds[0].scores[0].checks[2].unwrap();
    assert!((first - 3.0).abs() < 1e-9, "{first}");
    assert!(result.rounds[0].scores[0].checks[0].unwrap() < 1e-9);
    assert!(result.families.iter().all(|f| f.met && f.k == 3), "{:?}", result.families.iter().map(|f| f.k).collect::<Vec<_>>());

    println!("greedy: with every candidate in the span nothing is taken");
    let result = run_greedy(&fillers(6), all_rows()).unwrap();
    assert!(result.chosen.is_empty());
    assert_eq!(result.stop, Stop::Met);
    assert!(result.families.iter().all(|f| f.k == 2));
}

#[test]
fn the_worse_of_two_outside_candidates_is_taken_first_in_both_orders() {
    println!("greedy: spikes of 3 bounds at row 7 and 2 bounds at row 9, in both orders");
    let worse = outside(2.0, 0.3, 7, 3.0);
    let milder = outside(0.3, 2.0, 9, 2.0);
    for (first, second, expected) in [(&worse, &milder, 0), (&milder, &worse, 1)] {
        let mut truth = vec![first.clone(), second.clone()];
        truth.extend(fillers(4));
        let result = run_greedy(&truth, all_rows()).unwrap();
        assert_eq!(result.chosen[0], expected);
    }
}

#[test]
fn the_loop_stops_at_the_share() {
    for (error, taken) in [(0.399, false), (0.401, true)] {
        println!("greedy: one candidate {error} bounds off at row 11");
        let mut truth = fillers(5);
        truth.push(outside(1.5, 0.5, 11, error));
        let result = run_greedy(&truth, all_rows()).unwrap();
        let check = result.rounds[0].scores[0].checks[5].unwrap();
        assert!((check - error).abs() < 1e-9, "{check}");
        assert_eq!(!result.chosen.is_empty(), taken);
        assert_eq!(result.stop, Stop::Met);
    }
}

/// Pairs of candidates that share one spike, each pair's error 0.7 times the last, from 15 bounds.
/// Taking one of a pair rebuilds the other, so each snapshot lowers the others' worst by more than a fifth.
fn pairs(count: usize) -> Vec<Vec<f64>> {
    let mut truth = Vec::new();
    for i in 0..count {
        let row = 3 + 2 * i;
        let error = 15.0 * 0.7f64.powi(i as i32);
        let first = outside(1.0, 1.0, row, error);
        let mut second = in_span(1.2, 1.0);
        second[row] += first[row] - in_span(1.0, 1.0)[row];
        truth.push(first);
        truth.push(second);
    }
    truth
}

#[test]
fn the_count_limit_stops_at_eight_snapshots_and_names_the_worst() {
    println!("greedy: ten pairs of spikes from 15 bounds down by 0.7 each, so the ninth pair is still at 0.86 bounds");
    let result = run_greedy(&pairs(10), all_rows()).unwrap();
    assert_eq!(MOST_SNAPSHOTS, 8);
    assert_eq!(result.chosen, [0, 2, 4, 6, 8, 10, 12, 14]);
    assert_eq!(result.stop, Stop::Snapshots);
    let (worst, at) = result.last_worst(0).unwrap();
    assert_eq!(at, 16);
    assert!((worst - 15.0 * 0.7f64.powi(8)).abs() < 1e-6, "{worst}");
    assert!(result.families.iter().all(|f| !f.met));
}

#[test]
fn at_least_four_candidates_stay_unchosen() {
    println!("greedy: six candidates, each with a spike of its own, the largest first by 0.7 each");
    assert_eq!(LEAST_UNCHOSEN, 4);
    let truth = pairs(3);
    let result = run_greedy(&truth, all_rows()).unwrap();
    assert_eq!(result.chosen, [0, 2]);
    assert_eq!(result.stop, Stop::Candidates);
}

#[test]
fn noise_at_every_candidate_stops_after_one_snapshot() {
    println!("greedy: six candidates with spikes of their own from 0.9 down to 0.45 bounds");
    let truth: Vec<Vec<f64>> = [0.9, 0.8, 0.7, 0.6, 0.5, 0.45].iter().enumerate().map(|(n, e)| outside(1.0 + 0.1 * n as f64, 1.0, 4 + 3 * n, *e)).collect();
    let result = run_greedy(&truth, all_rows()).unwrap();
    assert_eq!(result.chosen, [0]);
    assert_eq!(result.stop, Stop::Floor);
    assert_eq!(result.rounds[1].floored, KINDS);
}

#[test]
fn a_snapshot_must_lower_the_others_worst_by_a_fifth() {
    // p has 1.0 bounds at row 5, q shares p's spike on another column, x has a spike of its own at row 15.
    // Taking p rebuilds q, so the others' worst goes from q's error to x's.
    let p = outside(1.0, 1.0, 5, 1.0);
    let mut q = in_span(1.3, 1.0);
    let d = p[5] - in_span(1.0, 1.0)[5];
    let q_error = d / (0.05 * (q[5] + d));
    q[5] += d;
    for (ratio, continues) in [(0.799, true), (0.801, false)] {
        println!("greedy: x at {ratio} of q's {q_error:.4} bounds");
        let x = outside(0.8, 1.2, 15, ratio * q_error);
        let mut truth = vec![p.clone(), q.clone(), x];
        truth.extend(fillers(3));
        let result = run_greedy(&truth, all_rows()).unwrap();
        let seen = result.rounds[0].scores[0].checks[1].unwrap();
        assert!((seen - q_error).abs() < 1e-9, "{seen}");
        if continues {
            assert_eq!(result.chosen, [0, 2]);
            assert_eq!(result.stop, Stop::Met);
        } else {
            assert_eq!(result.chosen, [0]);
            assert_eq!(result.stop, Stop::Floor);
        }
    }
}

fn candidate(label: &str, values: &[f64], chosen: bool) -> Candidate {
    Candidate { label: label.into(), known: values.iter().enumerate().map(|(r, v)| (r, same(*v))).collect(), chosen }
}

fn columns(list: &[Vec<f64>]) -> Vec<Vec<Entry>> {
    list.iter().map(|c| c.iter().map(|v| same(*v)).collect()).collect()
}

#[test]
fn the_order_is_the_smallest_that_meets_the_share_everywhere() {
    println!("score_kind: three shapes, the third small; one candidate needs it, one does not");
    let third = |r: usize| if r == 12 { 0.5 } else { 0.0 };
    let with_third = |a: f64, b: f64, c: f64| -> Vec<f64> { in_span(a, b).iter().enumerate().map(|(r, v)| v + c * third(r)).collect() };
    let own = columns(&[with_third(1.0, 0.0, 0.0), with_third(0.0, 1.0, 0.0), with_third(1.0, 1.0, 1.0), with_third(1.0, 0.5, 0.2)]);
    let tolerances = vec![0.01; ROWS];
    let basis = kind_basis(&own, 0, &tolerances, 16).unwrap();
    assert_eq!(basis.indices.len(), 3);
    let candidates = [candidate("plain", &with_third(0.7, 0.7, 0.0), false), candidate("needs", &with_third(0.7, 0.7, 0.8), false)];
    let score = score_kind(&basis, &tolerances, 0, &candidates, &all_rows(), 0.4).unwrap();
    assert!(score.worst_by_k[1] > 0.4, "{:?}", score.worst_by_k);
    assert!(score.worst_by_k[2] < 1e-9, "{:?}", score.worst_by_k);
    assert_eq!((score.k, score.met), (3, true));

    println!("score_kind: a candidate outside the span meets at no order, and the least worst order is taken");
    let basis = kind_basis(&base(), 0, &tolerances, 16).unwrap();
    let candidates = [candidate("spiked", &outside(1.0, 1.0, 9, 2.0), false), candidate("plain", &in_span(0.5, 1.0), false)];
    let score = score_kind(&basis, &tolerances, 0, &candidates, &all_rows(), 0.4).unwrap();
    assert_eq!((score.k, score.met), (2, false));
    assert!((score.worst_by_k[1] - 2.0).abs() < 1e-9 && score.worst_by_k[0] > 2.0, "{:?}", score.worst_by_k);
}

#[test]
fn a_snapshot_outside_the_span_keeps_its_own_direction() {
    // The snapshot's column is small, so that its spike hardly turns the first two basis vectors
    println!("score_kind: one small snapshot with a spike of 1.5 bounds joins the own columns; the other candidates lie in the span");
    let snapshot = outside(0.1, 0.1, 7, 1.5);
    let mut own = base();
    own.push(snapshot.iter().map(|v| same(*v)).collect());
    let tolerances = vec![0.01; ROWS];
    let basis = kind_basis(&own, 0, &tolerances, 16).unwrap();
    let others: Vec<Candidate> = fillers(4).iter().enumerate().map(|(n, c)| candidate(&format!("c{n}"), c, false)).collect();

    // Judged at the unchosen candidates alone, order 2 would do and would cut the snapshot's direction
    let unchosen_only = score_kind(&basis, &tolerances, 0, &others, &all_rows(), 0.4).unwrap();
    assert_eq!(unchosen_only.k, 2);

    // Judged at the snapshot over all its rows too, order 3 keeps it
    let mut all = others.clone();
    all.push(candidate("snapshot", &snapshot, true));
    let score = score_kind(&basis, &tolerances, 0, &all, &all_rows(), 0.4).unwrap();
    println!("  worst by order {:?}, unchosen alone {:?}, singular {:?}", score.worst_by_k, unchosen_only.worst_by_k, basis.singular);
    assert_eq!((score.k, score.met), (3, true));
    assert!(score.worst_by_k[1] > 1.0, "{:?}", score.worst_by_k);
    assert_eq!(score.checks[4], None);
}

#[test]
fn a_deim_row_is_not_scored() {
    println!("rebuild_errors: the worst row of a candidate in the span is never its DEIM row");
    let tolerances = vec![0.01; ROWS];
    let basis = kind_basis(&base(), 0, &tolerances, 16).unwrap();
    let plain = candidate("plain", &in_span(0.5, 1.0), false);
    let deim = basis.indices.clone();
    let (error, row) = rebuild_errors(&basis, 2, &tolerances, 0, &plain, &all_rows()).unwrap();
    assert!(error < 1e-9);
    assert!(!deim.contains(&row.unwrap()), "{row:?} among {deim:?}");

    // Check rows that are all DEIM rows leave nothing to score
    let (error, row) = rebuild_errors(&basis, 2, &tolerances, 0, &plain, &deim).unwrap();
    assert_eq!((error, row), (0.0, None));

    // A spike at a DEIM row moves the rebuild elsewhere and is itself not scored
    let mut spiked = in_span(0.5, 1.0);
    spiked[deim[0]] *= 1.5;
    let (_, row) = rebuild_errors(&basis, 2, &tolerances, 0, &candidate("spiked", &spiked, false), &all_rows()).unwrap();
    assert_ne!(row, Some(deim[0]));
}

#[test]
fn a_garbled_or_missing_value_fails_with_the_candidate_named() {
    let tolerances = vec![vec![0.01; ROWS]; KINDS.len()];
    let base = base();
    let truth = fillers(6);
    let start = |labels: Vec<String>| Start { process: "ss", base: &base, tolerances: &tolerances, labels, check_rows: all_rows(), max_order: 16, share: 0.4, floors: vec![0.1; KINDS.len()] };
    let labels: Vec<String> = ["ss_0p90V_m55C", "ss_0p90V_0C", "ss_0p90V_70C", "ss_1p05V_m55C", "ss_1p05V_0C", "ss_1p05V_70C"].iter().map(|s| s.to_string()).collect();

    println!("greedy: a value that is no number at ss_0p90V_0C");
    let error = format!(
        "{:#}",
        greedy(&start(labels.clone()), |requests| Ok(requests.iter().map(|(c, rows)| rows.iter().map(|r| if *c == 1 && *r == 3 { same(f64::NAN) } else { same(truth[*c][*r]) }).collect()).collect())).unwrap_err()
    );
    assert!(error.contains("ss_0p90V_0C") && error.contains("no number"), "{error}");

    println!("greedy: one value short at ss_1p05V_0C");
    let error = format!(
        "{:#}",
        greedy(&start(labels.clone()), |requests| Ok(requests.iter().map(|(c, rows)| rows.iter().skip(if *c == 4 { 1 } else { 0 }).map(|r| same(truth[*c][*r])).collect()).collect())).unwrap_err()
    );
    assert!(error.contains("ss_1p05V_0C") && error.contains("values for"), "{error}");

    println!("greedy: a failed simulation fails the training");
    assert!(greedy(&start(labels), |_| anyhow::bail!("ngspice failed at ss_0p90V_m55C")).is_err());
}

#[test]
fn the_decks_are_counted_against_full_tables_at_every_candidate() {
    println!("greedy: six candidates in the span, checked at rows 0, 5, 10, 15 and 20 of 24");
    let result = run_greedy(&fillers(6), vec![0, 5, 10, 15, 20]).unwrap();
    let round = &result.rounds[0];
    assert_eq!(round.decks.checks, 6 * 5);
    assert_eq!(result.decks(), (round.decks.checks + round.decks.deim, 6 * ROWS));
    assert!(round.decks.deim > 0 && round.decks.deim % 6 == 0, "{:?}", round.decks);
}

#[test]
fn a_check_error_equal_to_the_share_meets_it() {
    println!("greedy: one candidate 0.4 bounds off at row 11, with the share set to its own check error");
    let mut truth = fillers(5);
    truth.push(outside(1.5, 0.5, 11, 0.4));
    let error = run_greedy(&truth, all_rows()).unwrap().rounds[0].scores[0].checks[5].unwrap();
    let result = run_greedy_at(&truth, all_rows(), error).unwrap();
    assert!(result.chosen.is_empty());
    assert_eq!(result.stop, Stop::Met);
}

#[test]
fn a_drop_of_exactly_a_fifth_is_enough() {
    // The setup of a_snapshot_must_lower_the_others_worst_by_a_fifth, with q at row 5 and x at row 15
    // moved by a few ulps so that x's check error after the snapshot is exactly 0.8 times q's before
    // it. The two values were found by a search over ulps. The test checks the equality first, so
    // that a change of rounding elsewhere shows as a failed precondition and not as a pass.
    println!("greedy: the others' worst falls from q's error to exactly 0.8 of it");
    let p = outside(1.0, 1.0, 5, 1.0);
    let mut q = in_span(1.3, 1.0);
    q[5] = 3.6381578947361812;
    let mut x = in_span(0.8, 1.2);
    x[15] = 3.3813114262130353;
    let mut truth = vec![p, q, x];
    truth.extend(fillers(3));
    let result = run_greedy(&truth, all_rows()).unwrap();
    let was = result.rounds[0].scores[0].checks[1].unwrap().max(result.rounds[0].scores[0].checks[2].unwrap());
    let now = result.rounds[1].scores[0].checks.iter().flatten().copied().fold(0.0, f64::max);
    assert_eq!(now, FLOOR_RATIO * was, "was {was:?}, now {now:?}");
    assert_eq!(result.chosen, [0, 2]);
    assert_eq!(result.stop, Stop::Met);
}
