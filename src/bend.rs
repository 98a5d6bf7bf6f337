// Bends of default tables, bounded without decks
//
// A default arc takes the largest of its side states at each entry. Where two states cross inside
// a grid cell, the bilinear lookup of the default table cuts the corner of that crossing, and the
// crossing moves with the operating point, so no fixed grid point follows it. On a sub-grid of
// every grid cell the lookup of the default table is compared with the largest of the members'
// lookups, and where the difference exceeds the interpolation share the default table gains index
// points at the crossings, each value the largest of the members' lookups there. No deck is run.

use crate::lookup::{bilinear, interval};
use crate::table::{Grid, SHARE, Table, bound};
use anyhow::{Result, bail};

/// Parts of each grid interval, on both axes, at which the bend is checked (an 8 by 8 sub-grid).
pub const SUBDIVISIONS: usize = 8;

/// Most index points that one default table gains on each axis.
pub const MOST_POINTS: usize = 8;

/// Two index points closer than this, relative to the larger, are one point.
const SAME_POINT: f64 = 1e-9;

/// One default table after the bend check, with the points it gained and its worst bend.
#[derive(Clone, Debug, PartialEq)]
pub struct Bent {
    pub table: Table,
    /// Index points added on the slew axis and on the load axis
    pub added: (usize, usize),
    /// Worst bend over the sub-grid, in units of the interpolation share, before and after the points were added
    pub before: f64,
    pub after: f64,
}

impl Bent {
    pub fn gained(&self) -> bool {
        self.added.0 + self.added.1 > 0
    }
}

/// Point `part` of SUBDIVISIONS in interval i of an axis.
fn sub_point(axis: &[f64], i: usize, part: usize) -> f64 {
    if part == SUBDIVISIONS {
        return axis[i + 1];
    }
    axis[i] + (axis[i + 1] - axis[i]) * part as f64 / SUBDIVISIONS as f64
}

/// Largest of the members' lookups at one slew and load.
fn largest_at(members: &[&Table], slew: f64, load: f64) -> Result<f64> {
    let mut out = f64::NEG_INFINITY;
    for member in members {
        out = out.max(bilinear(member, slew, load)?);
    }
    Ok(out)
}

/// Worst bend of a default table on the sub-grid of the members' grid, in units of the share,
/// with the slew and load where it lies. Ties keep the first.
fn worst_bend(default: &Table, members: &[&Table]) -> Result<(f64, f64, f64)> {
    let grid = &members[0].grid;
    let mut worst = (0.0, grid.slews[0], grid.loads[0]);
    for i in 0..grid.slews.len() - 1 {
        for a in 0..=SUBDIVISIONS {
            let slew = sub_point(&grid.slews, i, a);
            for j in 0..grid.loads.len() - 1 {
                for b in 0..=SUBDIVISIONS {
                    let load = sub_point(&grid.loads, j, b);
                    let largest = largest_at(members, slew, load)?;
                    let bend = (bilinear(default, slew, load)? - largest).abs() / (SHARE * bound(largest));
                    if bend > worst.0 {
                        worst = (bend, slew, load);
                    }
                }
            }
        }
    }
    Ok(worst)
}

/// Default table on the given axes, each value the largest of the members' lookups there.
fn default_on(members: &[&Table], slews: &[f64], loads: &[f64]) -> Result<Table> {
    let values = slews.iter().map(|s| loads.iter().map(|l| largest_at(members, *s, *l)).collect::<Result<Vec<f64>>>()).collect::<Result<Vec<_>>>()?;
    Ok(Table { grid: Grid { slews: slews.to_vec(), loads: loads.to_vec() }, values })
}

/// Points inside (low, high) where the upper envelope of straight lines changes from one line to
/// another. Each line is given by its values at low and high. The result is sorted, and the same
/// for the lines given in any order.
pub fn envelope_breaks(low: f64, high: f64, lines: &[(f64, f64)]) -> Vec<f64> {
    let value = |line: &(f64, f64), t: f64| line.0 + (line.1 - line.0) * t;
    let mut out: Vec<f64> = Vec::new();
    for m in 0..lines.len() {
        for n in m + 1..lines.len() {
            let (d0, d1) = (lines[m].0 - lines[n].0, lines[m].1 - lines[n].1);
            if !(d0 * d1 < 0.0) {
                continue;
            }
            let t = d0 / (d0 - d1);
            let top = lines.iter().map(|line| value(line, t)).fold(f64::NEG_INFINITY, f64::max);
            let here = value(&lines[m], t).max(value(&lines[n], t));
            if here >= top - 1e-12 * top.abs().max(1.0) {
                out.push(low + (high - low) * t);
            }
        }
    }
    out.sort_by(f64::total_cmp);
    out.dedup_by(|a, b| (*a - *b).abs() <= SAME_POINT * a.abs().max(b.abs()));
    out
}

/// Whether an axis already holds a point.
fn holds(axis: &[f64], x: f64) -> bool {
    axis.iter().any(|p| (p - x).abs() <= SAME_POINT * p.abs().max(x.abs()))
}

/// An axis with the new points merged in, sorted.
fn merged(axis: &[f64], points: &[f64]) -> Vec<f64> {
    let mut out = axis.to_vec();
    out.extend(points.iter().copied().filter(|p| !holds(axis, *p)));
    out.sort_by(f64::total_cmp);
    out
}

/// Index points to add on one axis at the worst bend: the crossings of the members along that
/// axis inside the members' interval that holds the bend, or the bend's own position where
/// no two members cross there.
fn axis_points(members: &[&Table], along_slew: bool, at: (f64, f64), axis: &[f64]) -> Result<Vec<f64>> {
    let grid = &members[0].grid;
    let (own, member_axis) = if along_slew { (at.0, &grid.slews) } else { (at.1, &grid.loads) };
    let i = interval(member_axis, own);
    let (low, high) = (member_axis[i], member_axis[i + 1]);
    let look = |m: &Table, x: f64| if along_slew { bilinear(m, x, at.1) } else { bilinear(m, at.0, x) };
    let lines = members.iter().map(|m| Ok((look(m, low)?, look(m, high)?))).collect::<Result<Vec<_>>>()?;
    let mut points: Vec<f64> = envelope_breaks(low, high, &lines).into_iter().filter(|p| !holds(axis, *p)).collect();
    if points.is_empty() && !holds(axis, own) {
        points.push(own);
    }
    Ok(points)
}

/// Checks the bend of one default table over its members, which share one grid, and adds index
/// points until the worst bend on the sub-grid is within the share or MOST_POINTS were added on
/// each axis. Each step adds the points on the axis that leaves the smaller worst bend, the slew
/// axis on a tie. A member value that is no number fails.
pub fn bend_table(members: &[&Table]) -> Result<Bent> {
    let Some(first) = members.first() else { bail!("a default table needs at least one side state") };
    let grid = &first.grid;
    if grid.slews.len() < 2 || grid.loads.len() < 2 {
        bail!("a default table needs at least 2 points on each axis, but its grid is {}x{}", grid.slews.len(), grid.loads.len());
    }
    for (n, member) in members.iter().enumerate() {
        if member.grid != *grid {
            bail!("side state {n} of a default table has a {}x{} grid where the first has {}x{}", member.grid.slews.len(), member.grid.loads.len(), grid.slews.len(), grid.loads.len());
        }
        if member.values.len() != grid.slews.len() || member.values.iter().any(|row| row.len() != grid.loads.len()) {
            bail!("side state {n} of a default table does not fill its {}x{} grid", grid.slews.len(), grid.loads.len());
        }
        for (i, row) in member.values.iter().enumerate() {
            if let Some(j) = row.iter().position(|v| !v.is_finite()) {
                bail!("side state {n} of a default table has the value {} at slew {}, load {}", row[j], grid.slews[i], grid.loads[j]);
            }
        }
    }

    let mut table = default_on(members, &grid.slews, &grid.loads)?;
    let (before, mut slew, mut load) = worst_bend(&table, members)?;
    let mut after = before;
    let mut added = (0, 0);
    while after > 1.0 {
        let mut best: Option<(f64, f64, f64, Table, (usize, usize))> = None;
        for along_slew in [true, false] {
            let (axis, count) = if along_slew { (&table.grid.slews, added.0) } else { (&table.grid.loads, added.1) };
            let points = axis_points(members, along_slew, (slew, load), axis)?;
            if points.is_empty() || count + points.len() > MOST_POINTS {
                continue;
            }
            let candidate = if along_slew {
                default_on(members, &merged(&table.grid.slews, &points), &table.grid.loads)?
            } else {
                default_on(members, &table.grid.slews, &merged(&table.grid.loads, &points))?
            };
            let (bend, s, l) = worst_bend(&candidate, members)?;
            let count = if along_slew { (added.0 + points.len(), added.1) } else { (added.0, added.1 + points.len()) };
            if best.as_ref().is_none_or(|b| bend < b.0) {
                best = Some((bend, s, l, candidate, count));
            }
        }
        let Some((bend, s, l, candidate, count)) = best else { break };
        (after, slew, load, table, added) = (bend, s, l, candidate, count);
    }
    Ok(Bent { table, added, before, after })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A 2 by 2 table whose values depend on the slew only: `low` at 0.1 ns and `high` at 0.3 ns.
    fn along_slew(low: f64, high: f64) -> Table {
        Table { grid: Grid { slews: vec![0.1, 0.3], loads: vec![0.01, 0.02] }, values: vec![vec![low, low], vec![high, high]] }
    }

    #[test]
    fn a_bend_of_exactly_the_share_gains_no_point() {
        // Two side states cross at slew 0.5 ns: 49 to 51 ns and 51 to 49 ns from 0.25 to 0.75 ns,
        // the same at both loads. Both read 50 ns at 0.5 ns, where the default reads 51 ns, so the
        // bend is 1 ns against 0.4 * 0.05 * 50 = 1 ns, exactly the share. Every other eighth bends less.
        println!("bend_table: a bend of exactly 1.000 share keeps the table as it is");
        let grid = Grid { slews: vec![0.25, 0.75], loads: vec![0.01, 0.02] };
        let rising = Table { grid: grid.clone(), values: vec![vec![49.0, 49.0], vec![51.0, 51.0]] };
        let falling = Table { grid, values: vec![vec![51.0, 51.0], vec![49.0, 49.0]] };
        let bent = bend_table(&[&rising, &falling]).unwrap();
        assert_eq!(bent.before, 1.0);
        assert_eq!(bent.after, 1.0);
        assert_eq!(bent.added, (0, 0));
        assert_eq!(bent.table.grid.slews, [0.25, 0.75]);

        // One more nanosecond of spread gives 2 ns against 1 ns, which gains the crossing
        let rising = Table { values: vec![vec![48.0, 48.0], vec![52.0, 52.0]], ..rising };
        let falling = Table { values: vec![vec![52.0, 52.0], vec![48.0, 48.0]], ..falling };
        let bent = bend_table(&[&rising, &falling]).unwrap();
        assert_eq!(bent.before, 2.0);
        assert_eq!(bent.added, (1, 0));
        assert_eq!(bent.table.grid.slews, [0.25, 0.5, 0.75]);
    }

    #[test]
    fn crossing_members_gain_a_point_at_the_crossing() {
        // a rises from 0.10 to 0.30 ns, b stays at 0.20 ns: they cross at 0.2 ns of slew. The
        // default corners are 0.20 and 0.30, so its lookup at 0.2 ns is 0.25 where the larger
        // member is 0.20: 50 ps against a share of 0.4 * 5% * 0.20 = 4 ps, 12.5 shares.
        let (a, b) = (along_slew(0.10, 0.30), along_slew(0.20, 0.20));
        let bent = bend_table(&[&a, &b]).unwrap();
        assert!((bent.before - 12.5).abs() < 1e-9, "{}", bent.before);
        assert_eq!(bent.added, (1, 0));
        assert_eq!(bent.table.grid.slews.len(), 3);
        assert!((bent.table.grid.slews[1] - 0.2).abs() < 1e-12, "{:?}", bent.table.grid.slews);
        assert_eq!(bent.table.grid.loads, [0.01, 0.02]);
        let looked = bilinear(&bent.table, 0.2, 0.015).unwrap();
        assert!((looked - 0.2).abs() < 1e-12, "{looked}");
        assert!(bent.after < 1e-9, "{}", bent.after);

        // The same members in the other order give the same table
        assert_eq!(bend_table(&[&b, &a]).unwrap(), bent);
    }

    #[test]
    fn a_crossing_on_the_load_axis_gains_a_load_point() {
        // a rises from 0.10 to 0.30 ns over the loads, b stays at 0.20 ns: the crossing is at 0.015 pF
        let a = Table { grid: Grid { slews: vec![0.1, 0.3], loads: vec![0.01, 0.02] }, values: vec![vec![0.10, 0.30], vec![0.10, 0.30]] };
        let b = Table { values: vec![vec![0.20, 0.20], vec![0.20, 0.20]], ..a.clone() };
        let bent = bend_table(&[&b, &a]).unwrap();
        assert_eq!(bent.added, (0, 1));
        assert!((bent.table.grid.loads[1] - 0.015).abs() < 1e-12, "{:?}", bent.table.grid.loads);
        for (row, expected) in bent.table.values.iter().flatten().zip([0.20, 0.20, 0.30, 0.20, 0.20, 0.30]) {
            assert!((row - expected).abs() < 1e-12, "{:?}", bent.table.values);
        }
    }

    #[test]
    fn a_bend_just_inside_the_share_gains_no_point_and_one_just_past_it_does() {
        // a runs from 0.2 - d to 0.2 + d and b stays at 0.2, so they cross at the middle, where the
        // default reads 0.2 + d / 2 against 0.2: d / 2 over a share of 4 ps, so d = 8 ps is the limit
        let b = along_slew(0.2, 0.2);
        let inside = along_slew(0.2 - 0.0079, 0.2 + 0.0079);
        let bent = bend_table(&[&inside, &b]).unwrap();
        assert!((bent.before - 0.9875).abs() < 1e-9, "{}", bent.before);
        assert!(!bent.gained());
        assert_eq!(bent.table.grid, b.grid);
        let past = along_slew(0.2 - 0.0081, 0.2 + 0.0081);
        let bent = bend_table(&[&past, &b]).unwrap();
        assert!((bent.before - 1.0125).abs() < 1e-9, "{}", bent.before);
        assert_eq!(bent.added, (1, 0));
    }

    #[test]
    fn the_share_is_the_floor_for_short_delays() {
        // Around 10 ps the share is 0.4 * 2 ps = 0.8 ps: a bend of 0.75 ps stays, one of 0.85 ps gains a point
        let b = along_slew(0.010, 0.010);
        let bent = bend_table(&[&along_slew(0.010 - 0.0015, 0.010 + 0.0015), &b]).unwrap();
        assert!((bent.before - 0.9375).abs() < 1e-9 && !bent.gained(), "{}", bent.before);
        let bent = bend_table(&[&along_slew(0.010 - 0.0017, 0.010 + 0.0017), &b]).unwrap();
        assert!((bent.before - 1.0625).abs() < 1e-9 && bent.gained(), "{}", bent.before);
    }

    #[test]
    fn one_member_or_members_that_never_cross_gain_nothing() {
        let a = along_slew(0.10, 0.30);
        let b = along_slew(0.05, 0.25);
        for members in [vec![&a], vec![&a, &b], vec![&b, &a]] {
            let bent = bend_table(&members).unwrap();
            assert!(!bent.gained() && bent.before < 1e-12, "{bent:?}");
            assert_eq!(bent.table, a);
        }
    }

    #[test]
    fn envelope_breaks_of_three_lines_in_every_order() {
        // Lines over t in (0, 1): 1 - t, 0.6 and t. The envelope goes from the first to the flat
        // line at t = 0.4 and from it to the third at t = 0.6; the first and the third cross at
        // t = 0.5 under the flat line, which is no break. Over (0, 10) the breaks lie at 4 and 6.
        let lines = [(1.0, 0.0), (0.6, 0.6), (0.0, 1.0)];
        let orders = [[0, 1, 2], [2, 1, 0], [1, 0, 2], [1, 2, 0]];
        for order in orders {
            let given: Vec<(f64, f64)> = order.iter().map(|i| lines[*i]).collect();
            let breaks = envelope_breaks(0.0, 10.0, &given);
            assert_eq!(breaks.len(), 2, "{breaks:?}");
            assert!((breaks[0] - 4.0).abs() < 1e-12 && (breaks[1] - 6.0).abs() < 1e-12, "{breaks:?}");
        }
        // A flat line under the crossing is not on the envelope there
        assert_eq!(envelope_breaks(0.0, 1.0, &[(1.0, 0.0), (0.4, 0.4), (0.0, 1.0)]), [0.5]);
        // Three lines through one point give one break
        assert_eq!(envelope_breaks(0.0, 1.0, &[(1.0, 0.0), (0.5, 0.5), (0.0, 1.0)]), [0.5]);
    }

    #[test]
    fn a_member_value_that_is_no_number_or_a_garbled_member_fails() {
        let a = along_slew(0.10, 0.30);
        let mut b = along_slew(0.20, 0.20);
        b.values[1][0] = f64::NAN;
        let err = bend_table(&[&a, &b]).unwrap_err().to_string();
        assert!(err.contains("side state 1") && err.contains("NaN") && err.contains("slew 0.3, load 0.01"), "{err}");
        let mut short = along_slew(0.20, 0.20);
        short.values[1].pop();
        assert!(bend_table(&[&a, &short]).unwrap_err().to_string().contains("does not fill"));
        let mut other = along_slew(0.20, 0.20);
        other.grid.slews[1] = 0.4;
        assert!(bend_table(&[&a, &other]).unwrap_err().to_string().contains("grid where the first"));
        assert!(bend_table(&[]).is_err());
        let single = Table { grid: Grid { slews: vec![0.1], loads: vec![0.01, 0.02] }, values: vec![vec![0.1, 0.2]] };
        assert!(bend_table(&[&single, &single]).unwrap_err().to_string().contains("at least 2 points"));
    }

    #[test]
    fn the_sub_grid_is_eighths_of_each_interval() {
        // a = 0.2 + 0.016 (t - 3/8) over t = 0 to 1 along the slews crosses b = 0.2 at t = 3/8, a sub-grid
        // point of eighths. There the default reads 0.2 + 0.016 * 5/8 * 3/8 = 0.2 + 0.00375 against 0.2,
        // 0.9375 of the 4 ps share; a sub-grid of quarters would see at most 0.743 of it (at t = 1/2).
        let a = along_slew(0.2 - 0.016 * 3.0 / 8.0, 0.2 + 0.016 * 5.0 / 8.0);
        let bent = bend_table(&[&a, &along_slew(0.2, 0.2)]).unwrap();
        assert!((bent.before - 0.9375).abs() < 1e-9, "{}", bent.before);
    }

    #[test]
    fn states_that_cross_on_the_diagonal_gain_points_at_the_bend() {
        // a is 0.3 at two opposite corners and 0.1 at the others, b is 0.2: along either axis through
        // the centre both read 0.2, so no crossing is seen there, and the bend's own position is added
        let a = Table { grid: Grid { slews: vec![0.1, 0.3], loads: vec![0.01, 0.02] }, values: vec![vec![0.3, 0.1], vec![0.1, 0.3]] };
        let b = along_slew(0.2, 0.2);
        let bent = bend_table(&[&a, &b]).unwrap();
        // The default reads 0.25 at the centre against 0.2: 12.5 shares
        assert!((bent.before - 12.5).abs() < 1e-9, "{}", bent.before);
        assert!(bent.gained() && bent.after < bent.before, "{bent:?}");
        assert!(holds(&bent.table.grid.slews, 0.2) || holds(&bent.table.grid.loads, 0.015), "{:?}", bent.table.grid);
    }

    #[test]
    fn no_axis_gains_more_than_its_limit() {
        // a zigzag from 0.1 to 0.3 over 13 slews crosses b = 0.2 in each of its 12 intervals, 12.5
        // shares each. After 8 slew points the slew axis is full, the load axis, along which nothing
        // crosses, gains only the bend's own load, and the search stops with the bend still over
        let slews: Vec<f64> = (0..13).map(|i| 0.1 * (i + 1) as f64).collect();
        let zigzag: Vec<Vec<f64>> = (0..13).map(|i| vec![if i % 2 == 0 { 0.1 } else { 0.3 }; 2]).collect();
        let a = Table { grid: Grid { slews: slews.clone(), loads: vec![0.01, 0.02] }, values: zigzag };
        let b = Table { grid: a.grid.clone(), values: vec![vec![0.2; 2]; 13] };
        let bent = bend_table(&[&a, &b]).unwrap();
        assert_eq!(bent.added, (8, 1), "{bent:?}");
        assert!(bent.after > 1.0, "{}", bent.after);
        assert_eq!(bent.table.grid.slews.len(), 21);
    }

    #[test]
    fn bends_on_the_outer_edges_of_the_grid_are_seen() {
        // Along the last slew, a runs from 0.1 to 0.3 over the loads and crosses b = 0.2 at 0.015 pF;
        // along the first load, c runs from 0.1 to 0.3 over the slews and crosses b at 0.2 ns. Each
        // bend is 0.05 ns on the grid's edge, 12.5 shares, and inside the grid it is smaller.
        let b = along_slew(0.2, 0.2);
        let a = Table { values: vec![vec![0.2, 0.2], vec![0.1, 0.3]], ..b.clone() };
        let c = Table { values: vec![vec![0.1, 0.2], vec![0.3, 0.2]], ..b.clone() };
        for member in [&a, &c] {
            let bent = bend_table(&[member, &b]).unwrap();
            assert!((bent.before - 12.5).abs() < 1e-9, "{}", bent.before);
        }
    }

    #[test]
    fn the_worst_bend_keeps_the_first_of_equal_ones() {
        // The load crossing of a_crossing_on_the_load_axis_gains_a_load_point bends 12.5 shares at
        // 0.015 pF on every slew; the first sub-grid point, at 0.1 ns, is the one reported
        let a = Table { grid: Grid { slews: vec![0.1, 0.3], loads: vec![0.01, 0.02] }, values: vec![vec![0.10, 0.30], vec![0.10, 0.30]] };
        let b = along_slew(0.2, 0.2);
        let default = default_on(&[&a, &b], &a.grid.slews, &a.grid.loads).unwrap();
        let (bend, slew, load) = worst_bend(&default, &[&a, &b]).unwrap();
        assert!((bend - 12.5).abs() < 1e-9 && slew == 0.1 && (load - 0.015).abs() < 1e-15, "{bend} {slew} {load}");
    }

    #[test]
    fn points_within_a_billionth_are_one() {
        assert!(holds(&[0.3], 0.3 * (1.0 + 0.5e-9)));
        assert!(!holds(&[0.3], 0.3 * (1.0 + 2e-9)));
        assert_eq!(merged(&[0.1, 0.3], &[0.3 * (1.0 + 0.5e-9), 0.2]), [0.1, 0.2, 0.3]);
    }

    #[test]
    fn a_crossing_on_the_anti_diagonal_fills_the_sub_grid() {
        // a = 0.1 at the first corner, 0.2 at the two next to it and 0.3 at the far one, linear in
        // both axes, crosses b = 0.2 on the anti-diagonal. At the centre the default reads
        // (0.2 + 0.2 + 0.2 + 0.3) / 4 = 0.225 against 0.2, 6.25 shares. No axis line follows a
        // diagonal crossing, so the table gains every eighth on both axes, 7 points each, before the
        // sub-grid sees no bend; between the sub-grid points the bend is not checked.
        let a = Table { grid: Grid { slews: vec![0.1, 0.3], loads: vec![0.01, 0.02] }, values: vec![vec![0.1, 0.2], vec![0.2, 0.3]] };
        let b = along_slew(0.2, 0.2);
        let bent = bend_table(&[&a, &b]).unwrap();
        assert!((bent.before - 6.25).abs() < 1e-9, "{}", bent.before);
        assert_eq!(bent.added, (7, 7));
        assert!(bent.after < 1e-9, "{}", bent.after);
    }
}
