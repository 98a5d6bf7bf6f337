// Inversion crossings and worst corners

use anyhow::{Result, bail, ensure};
use serde::{Deserialize, Serialize};

/// Direct search span of the inversion supply, in V.
pub const SPAN: (f64, f64) = (0.90, 1.65);

/// Supply step of the DEIM sweep and of the outward direct search, in V.
pub const STEP: f64 = 0.025;

/// Width at which a direct bracket is finished, in V.
pub const RESOLUTION: f64 = 0.010;

/// Temperatures whose delay difference is searched, in C.
pub const COLD: f64 = -55.0;
pub const HOT: f64 = 125.0;

/// Most paired runs that one search may take.
pub const MOST_PAIRS: usize = 64;

/// Measurement share of the bound, as a fraction and as a floor in ns.
pub const SHARE_FRACTION: f64 = 0.01;
pub const SHARE_FLOOR: f64 = 0.0004;

/// Supply rounded to 0.1 mV, so that every deck of a search names it the same way.
pub fn supply(value: f64) -> f64 {
    (value * 1e4).round() / 1e4
}

/// Supplies of a sweep from the low end in steps, as far as the high end.
pub fn sweep_supplies(low: f64, high: f64, step: f64) -> Result<Vec<f64>> {
    ensure!(step > 0.0 && low.is_finite() && high >= low, "a sweep needs a positive step and a span from {low} V up to {high} V");
    let count = ((high - low) / step + 1e-6).floor() as usize;
    Ok((0..=count).map(|i| supply(low + i as f64 * step)).collect())
}

/// Hot minus cold delay at one supply, in ns.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Sample {
    pub vdd: f64,
    pub difference: f64,
}

/// Supplies at which a sampled difference changes sign, each placed by linear interpolation.
///
/// A sample at exactly zero is a crossing at its own supply when the samples on either side
/// have opposite signs. A run that only touches zero is no crossing.
pub fn crossings(samples: &[Sample]) -> Result<Vec<f64>> {
    for pair in samples.windows(2) {
        ensure!(pair[1].vdd > pair[0].vdd, "sweep supplies must increase ({} V then {} V)", pair[0].vdd, pair[1].vdd);
    }
    if let Some(bad) = samples.iter().find(|s| !s.difference.is_finite()) {
        bail!("the difference at {} V is not a number", bad.vdd);
    }
    let mut out = Vec::new();
    let mut last: Option<usize> = None;
    for (i, sample) in samples.iter().enumerate() {
        if sample.difference == 0.0 {
            continue;
        }
        if let Some(j) = last {
            let before = samples[j];
            if before.difference.signum() != sample.difference.signum() {
                if i == j + 1 {
                    let weight = before.difference / (before.difference - sample.difference);
                    out.push(before.vdd + weight * (sample.vdd - before.vdd));
                } else {
                    out.push(samples[j + 1].vdd);
                }
            }
        }
        last = Some(i);
    }
    Ok(out)
}

/// Slope of the sampled difference over the interval that holds a supply, in ns per V.
pub fn slope_at(samples: &[Sample], vdd: f64) -> f64 {
    if samples.len() < 2 {
        return 0.0;
    }
    let i = samples.windows(2).position(|w| vdd <= w[1].vdd).unwrap_or(samples.len() - 2);
    let (a, b) = (samples[i], samples[i + 1]);
    (b.difference - a.difference) / (b.vdd - a.vdd)
}

/// End of a sweep where the difference is smallest in size, the first of equals.
pub fn smallest_end(samples: &[Sample]) -> Result<Sample> {
    let (Some(first), Some(last)) = (samples.first(), samples.last()) else { bail!("an empty sweep has no ends") };
    Ok(if last.difference.abs() < first.difference.abs() { *last } else { *first })
}

/// Outcome of a direct search.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Found {
    /// The sign changes between the two supplies, at most the resolution apart.
    Bracket { low: Sample, high: Sample },
    /// Both ends of the span have one sign.
    None { low: Sample, high: Sample },
}

/// What a direct search needs next.
#[derive(Clone, Debug, PartialEq)]
pub enum Next {
    Run(f64),
    Done(Found),
}

/// A direct search for the supply where hot minus cold changes sign.
///
/// It starts at the estimate and steps outward on both sides in turn, so that the first sign
/// change found is the one nearest the start. Of two steps equally far, it takes first the one
/// where the slope says that the difference moves toward zero. It then bisects that sign change. Samples that were taken before (the ends of a path's sweep) may be given.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Search {
    pub start: f64,
    pub slope: f64,
    pub span: (f64, f64),
    pub step: f64,
    pub resolution: f64,
    pub samples: Vec<Sample>,
}

impl Search {
    pub fn new(estimate: f64, slope: f64, span: (f64, f64)) -> Result<Search> {
        ensure!(estimate.is_finite() && slope.is_finite(), "a search needs a finite estimate and slope ({estimate} V, {slope} ns/V)");
        ensure!(span.0 < span.1, "search span {} V to {} V is empty", span.0, span.1);
        Ok(Search { start: supply(estimate.clamp(span.0, span.1)), slope, span, step: STEP, resolution: RESOLUTION, samples: Vec::new() })
    }

    /// Records the direct difference at one supply.
    pub fn take(&mut self, vdd: f64, difference: f64) -> Result<()> {
        ensure!(difference.is_finite(), "the direct difference at {vdd} V is not a number");
        ensure!(!self.samples.iter().any(|s| s.vdd == vdd), "the search already holds {vdd} V");
        ensure!(self.samples.len() < MOST_PAIRS, "the search took {MOST_PAIRS} pairs without a result");
        self.samples.push(Sample { vdd, difference });
        Ok(())
    }

    fn sorted(&self) -> Vec<Sample> {
        let mut sorted = self.samples.clone();
        sorted.sort_by(|a, b| a.vdd.total_cmp(&b.vdd));
        sorted
    }

    /// Distance from the start to an interval, zero inside it.
    fn distance(&self, low: f64, high: f64) -> f64 {
        if self.start < low { low - self.start } else if self.start > high { self.start - high } else { 0.0 }
    }

    pub fn next(&self) -> Next {
        let Some(at_start) = self.samples.iter().find(|s| s.vdd == self.start) else { return Next::Run(self.start) };
        let sorted = self.sorted();

        // Sign changes between neighbouring nonzero samples, a zero between them being the crossing
        let nonzero: Vec<usize> = (0..sorted.len()).filter(|i| sorted[*i].difference != 0.0).collect();
        let mut changes = Vec::new();
        for pair in nonzero.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            if sorted[a].difference.signum() != sorted[b].difference.signum() {
                changes.push(if b == a + 1 { (sorted[a], sorted[b]) } else { (sorted[a + 1], sorted[a + 1]) });
            }
        }

        // Bisect the one nearest the start
        if let Some((low, high)) = changes.into_iter().min_by(|a, b| self.distance(a.0.vdd, a.1.vdd).total_cmp(&self.distance(b.0.vdd, b.1.vdd))) {
            let middle = supply((low.vdd + high.vdd) / 2.0);
            if high.vdd - low.vdd <= self.resolution + 1e-9 || middle <= low.vdd || middle >= high.vdd {
                return Next::Done(Found::Bracket { low, high });
            }
            return Next::Run(middle);
        }

        // Step outward on the nearer side, the slope's side first among equals
        let up_first = self.slope == 0.0 || at_start.difference * self.slope < 0.0;
        let (lowest, highest) = (sorted[0], sorted[sorted.len() - 1]);
        let up = (highest.vdd < self.span.1).then(|| supply((highest.vdd + self.step).min(self.span.1)));
        let down = (lowest.vdd > self.span.0).then(|| supply((lowest.vdd - self.step).max(self.span.0)));
        match (up, down) {
            (Some(u), Some(d)) => {
                let (up_distance, down_distance) = (supply(u - self.start), supply(self.start - d));
                let take_up = up_distance < down_distance || (up_distance == down_distance && up_first);
                Next::Run(if take_up { u } else { d })
            }
            (Some(vdd), None) | (None, Some(vdd)) => Next::Run(vdd),
            (None, None) => Next::Done(Found::None { low: lowest, high: highest }),
        }
    }
}

/// Worst corner of one value at one supply.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Worst {
    Cold,
    Hot,
    Both,
}

impl Worst {
    pub fn label(self) -> &'static str {
        match self {
            Worst::Cold => "cold",
            Worst::Hot => "hot",
            Worst::Both => "both",
        }
    }

    /// Whether two picks share no corner, so that one of them is wrong.
    pub fn disjoint(self, other: Worst) -> bool {
        matches!((self, other), (Worst::Cold, Worst::Hot) | (Worst::Hot, Worst::Cold))
    }
}

/// Timing check that a worst corner serves: setup takes the larger delay, hold the smaller.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Check {
    Setup,
    Hold,
}

impl Check {
    pub fn label(self) -> &'static str {
        match self {
            Check::Setup => "setup",
            Check::Hold => "hold",
        }
    }

    /// Sign that turns the worst value of the check into the larger one.
    pub fn sign(self) -> f64 {
        match self {
            Check::Setup => 1.0,
            Check::Hold => -1.0,
        }
    }
}

/// Measurement share of the bound for a pair, from the larger of the two, in ns.
pub fn measurement_share(hot: f64, cold: f64) -> f64 {
    (SHARE_FRACTION * hot.abs().max(cold.abs())).max(SHARE_FLOOR)
}

/// Corner that a model picks: the larger value, both only where the two are equal.
///
/// A model's values carry no measurement noise, so it always names its larger corner. The
/// measurement share applies to direct runs alone.
pub fn larger_corner(hot: f64, cold: f64) -> Result<Worst> {
    ensure!(hot.is_finite() && cold.is_finite(), "a worst corner needs two numbers ({hot} ns hot, {cold} ns cold)");
    Ok(if hot > cold {
        Worst::Hot
    } else if cold > hot {
        Worst::Cold
    } else {
        Worst::Both
    })
}

/// Worst corner of a direct pair: the larger value, or both where they differ by less than the measurement share.
pub fn worst_corner(hot: f64, cold: f64) -> Result<Worst> {
    ensure!(hot.is_finite() && cold.is_finite(), "a worst corner needs two numbers ({hot} ns hot, {cold} ns cold)");
    let difference = hot - cold;
    Ok(if difference.abs() < measurement_share(hot, cold) {
        Worst::Both
    } else if difference > 0.0 {
        Worst::Hot
    } else {
        Worst::Cold
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn samples(points: &[(f64, f64)]) -> Vec<Sample> {
        points.iter().map(|(vdd, difference)| Sample { vdd: *vdd, difference: *difference }).collect()
    }

    #[test]
    fn sweep_supplies_keep_both_ends() {
        // 0.90 to 1.25 V in 25 mV is 15 supplies, and 0.90 to 1.65 V is 31
        let short = sweep_supplies(0.90, 1.25, STEP).unwrap();
        assert_eq!(short.len(), 15);
        assert_eq!((short[0], short[4], short[14]), (0.9, 1.0, 1.25));
        let long = sweep_supplies(0.90, 1.65, STEP).unwrap();
        assert_eq!((long.len(), long[12], long[30]), (31, 1.2, 1.65));
        assert!(sweep_supplies(1.0, 0.9, STEP).is_err());
        assert!(sweep_supplies(0.9, 1.0, 0.0).is_err());
    }

    #[test]
    fn a_one_point_sweep_is_its_supply() {
        assert_eq!(sweep_supplies(1.2, 1.2, STEP).unwrap(), vec![1.2]);
    }

    #[test]
    fn one_crossing_by_linear_interpolation() {
        // -4.5 ps at 1.2 V and +0.5 ps at 1.3 V cross at 1.2 + 0.1 * 4.5 / 5 = 1.29 V
        let found = crossings(&samples(&[(1.1, -0.0080), (1.2, -0.0045), (1.3, 0.0005)])).unwrap();
        assert_eq!(found.len(), 1);
        assert!((found[0] - 1.29).abs() < 1e-12, "{found:?}");
    }

    #[test]
    fn two_crossings_are_both_kept() {
        // Up through zero at 1.05 V and down again at 1.35 V
        let found = crossings(&samples(&[(0.9, -0.003), (1.0, -0.001), (1.1, 0.001), (1.3, 0.002), (1.4, -0.002)])).unwrap();
        assert_eq!(found.len(), 2);
        assert!((found[0] - 1.05).abs() < 1e-12 && (found[1] - 1.35).abs() < 1e-12, "{found:?}");
    }

    #[test]
    fn no_crossing_and_a_touch_give_none() {
        assert!(crossings(&samples(&[(0.9, -0.003), (1.0, -0.001), (1.1, -0.002)])).unwrap().is_empty());
        assert!(crossings(&samples(&[(0.9, -0.003), (1.0, 0.0), (1.1, -0.002)])).unwrap().is_empty());

        // A zero between opposite signs is a crossing at its own supply
        assert_eq!(crossings(&samples(&[(0.9, -0.003), (1.0, 0.0), (1.1, 0.002)])).unwrap(), vec![1.0]);
    }

    #[test]
    fn a_run_of_zeros_crosses_at_its_first() {
        assert_eq!(crossings(&samples(&[(0.9, -0.003), (1.0, 0.0), (1.1, 0.0), (1.2, 0.002)])).unwrap(), vec![1.0]);
    }

    #[test]
    fn garbled_sweeps_fail() {
        assert!(crossings(&samples(&[(1.0, -0.001), (1.0, 0.001)])).is_err());
        assert!(crossings(&samples(&[(0.9, -0.003), (1.0, f64::NAN)])).is_err());
        assert!(crossings(&samples(&[(1.0, -0.003), (0.9, 0.002)])).is_err());
        assert!(smallest_end(&[]).is_err());
    }

    #[test]
    fn smallest_end_in_both_orders() {
        assert_eq!(smallest_end(&samples(&[(0.9, -0.004), (1.25, -0.001)])).unwrap().vdd, 1.25);
        assert_eq!(smallest_end(&samples(&[(0.9, -0.001), (1.25, -0.004)])).unwrap().vdd, 0.9);

        // Of equal sizes the low end is taken
        assert_eq!(smallest_end(&samples(&[(0.9, -0.002), (1.25, 0.002)])).unwrap().vdd, 0.9);
    }

    #[test]
    fn slope_of_the_interval_that_holds_the_supply() {
        let sweep = samples(&[(1.0, -0.004), (1.1, -0.003), (1.2, 0.001)]);
        assert!((slope_at(&sweep, 1.15) - 0.04).abs() < 1e-12);
        assert!((slope_at(&sweep, 1.05) - 0.01).abs() < 1e-12);
        assert!((slope_at(&sweep, 1.3) - 0.04).abs() < 1e-12);

        // On a sample the lower interval holds it: (-0.003 + 0.004) / 0.1 = 0.01 ns/V
        assert!((slope_at(&sweep, 1.1) - 0.01).abs() < 1e-12);
    }

    /// Runs a search against a difference given as a function of the supply.
    fn run(mut search: Search, difference: impl Fn(f64) -> f64) -> (Found, Vec<f64>) {
        let mut asked = Vec::new();
        loop {
            match search.next() {
                Next::Run(vdd) => {
                    asked.push(vdd);
                    search.take(vdd, difference(vdd)).unwrap();
                }
                Next::Done(found) => return (found, asked),
            }
        }
    }

    fn bracket(found: &Found) -> (f64, f64) {
        match found {
            Found::Bracket { low, high } => (low.vdd, high.vdd),
            Found::None { .. } => panic!("expected a bracket, got {found:?}"),
        }
    }

    #[test]
    fn estimate_below_the_crossing_steps_up() {
        // Crossing at 1.2937 V, estimate 1.28 V: 1.28, 1.305, then 1.2925, then 1.29875 (6.25 mV)
        let line = |v: f64| 0.05 * (v - 1.2937);
        let (found, asked) = run(Search::new(1.28, 0.05, SPAN).unwrap(), line);
        assert_eq!(asked, vec![1.28, 1.305, 1.2925, 1.2988]);
        assert!(matches!(found, Found::Bracket { .. }));
        let (low, high) = bracket(&found);
        assert!(low <= 1.2937 && 1.2937 <= high && high - low <= RESOLUTION, "{low} to {high}");
    }

    #[test]
    fn estimate_on_the_wrong_side_still_brackets_the_direct_crossing() {
        // DEIM places the crossing at 1.32 V, the direct one lies at 1.2937 V: step down from 1.32
        let line = |v: f64| 0.05 * (v - 1.2937);
        let (found, asked) = run(Search::new(1.32, 0.05, SPAN).unwrap(), line);
        assert_eq!(asked[..4], [1.32, 1.295, 1.345, 1.27]);
        let (low, high) = bracket(&found);
        assert!(low <= 1.2937 && 1.2937 <= high && high - low <= RESOLUTION, "{low} to {high}");
    }

    #[test]
    fn a_wrong_slope_sign_costs_one_step() {
        // The slope points down, but the crossing lies above: 1.20, 1.175, 1.225, 1.15, 1.25, 1.125, 1.275, 1.10, 1.30
        let line = |v: f64| 0.05 * (v - 1.2937);
        let (found, asked) = run(Search::new(1.20, -0.05, SPAN).unwrap(), line);
        assert_eq!(asked[..9], [1.2, 1.175, 1.225, 1.15, 1.25, 1.125, 1.275, 1.1, 1.3]);
        let (low, high) = bracket(&found);
        assert!(low <= 1.2937 && 1.2937 <= high, "{low} to {high}");
    }

    #[test]
    fn the_nearer_of_two_crossings_wins_whatever_the_slope() {
        // Crossings at 1.10 V and 1.40 V, start at 1.30 V with a slope that points down
        let hump = |v: f64| -(v - 1.10) * (v - 1.40);
        let (found, _) = run(Search::new(1.30, -1.0, SPAN).unwrap(), hump);
        let (low, high) = bracket(&found);
        assert!(low <= 1.40 && 1.40 <= high, "{low} to {high}");
    }

    #[test]
    fn steps_stop_exactly_at_the_span_ends() {
        // From 1.64 V the next step up is 1.65 V, not 1.665 V
        let flat = |_: f64| -0.001;
        let (found, asked) = run(Search::new(1.64, 1.0, SPAN).unwrap(), flat);
        assert_eq!(asked[1], 1.65);
        assert!(asked.iter().all(|v| (0.9..=1.65).contains(v)));
        assert!(matches!(found, Found::None { low, high } if low.vdd == 0.9 && high.vdd == 1.65));
    }

    #[test]
    fn no_crossing_reports_both_ends() {
        // Cold slower everywhere: -2 ps at 0.90 V and -1 ps at 1.65 V
        let line = |v: f64| -0.002 + 0.001 * (v - 0.9) / 0.75;
        let (found, asked) = run(Search::new(1.25, 0.001, SPAN).unwrap(), line);
        match found {
            Found::None { low, high } => {
                assert_eq!((low.vdd, high.vdd), (0.9, 1.65));
                assert!(low.difference < 0.0 && high.difference < 0.0);
            }
            other => panic!("expected no crossing, got {other:?}"),
        }
        assert!(asked.len() <= MOST_PAIRS);
    }

    #[test]
    fn two_crossings_give_the_one_nearest_each_start() {
        // Up through zero at 1.05 V and down at 1.45 V
        let hump = |v: f64| -(v - 1.05) * (v - 1.45);
        let (first, _) = run(Search::new(1.04, 1.0, SPAN).unwrap(), hump);
        let (second, _) = run(Search::new(1.46, -1.0, SPAN).unwrap(), hump);
        let (a, b) = (bracket(&first), bracket(&second));
        assert!(a.0 <= 1.05 && 1.05 <= a.1, "{a:?}");
        assert!(b.0 <= 1.45 && 1.45 <= b.1, "{b:?}");
    }

    #[test]
    fn given_ends_are_bisected_from_the_estimate() {
        // A path: ends at 0.90 and 1.65 V, start at their linear crossing
        let line = |v: f64| 0.04 * (v - 1.41);
        let mut search = Search::new(1.3, 0.04, SPAN).unwrap();
        search.take(0.9, line(0.9)).unwrap();
        search.take(1.65, line(1.65)).unwrap();
        let (found, _) = run(search, line);
        let (low, high) = bracket(&found);
        assert!(low <= 1.41 && 1.41 <= high && high - low <= RESOLUTION, "{low} to {high}");
    }

    #[test]
    fn bracket_stops_just_past_the_resolution() {
        // A sign change 10 mV wide is done, one 10.1 mV wide is bisected again
        let mut search = Search::new(1.2, 1.0, SPAN).unwrap();
        search.take(1.2, -0.001).unwrap();
        search.take(1.21, 0.001).unwrap();
        assert!(matches!(search.next(), Next::Done(Found::Bracket { .. })));
        let mut search = Search::new(1.2, 1.0, SPAN).unwrap();
        search.take(1.2, -0.001).unwrap();
        search.take(1.2101, 0.001).unwrap();
        assert_eq!(search.next(), Next::Run(1.2051));
    }

    #[test]
    fn an_estimate_past_the_span_starts_at_its_end() {
        assert_eq!(Search::new(1.70, 0.05, SPAN).unwrap().start, 1.65);
        assert_eq!(Search::new(0.85, 0.05, SPAN).unwrap().start, 0.9);
    }

    #[test]
    fn a_flat_slope_steps_up_first() {
        // 1.225 V and 1.175 V lie equally far from 1.2 V
        let mut search = Search::new(1.2, 0.0, SPAN).unwrap();
        search.take(1.2, -0.001).unwrap();
        assert_eq!(search.next(), Next::Run(1.225));
    }

    #[test]
    fn a_zero_far_away_does_not_hide_a_nearer_crossing() {
        // A sweep of -2, 0, +2, +1, -1, -2 ps crosses at 1.05 V (the zero) and at 1.425 V
        let sweep = samples(&[(0.9, -0.002), (1.05, 0.0), (1.2, 0.002), (1.35, 0.001), (1.5, -0.001), (1.65, -0.002)]);
        let estimates = crossings(&sweep).unwrap();
        assert_eq!(estimates.len(), 2);
        assert!((estimates[1] - 1.425).abs() < 1e-12);
        let line = |v: f64| if v <= 1.2 { 0.002 * (v - 1.05) / 0.15 } else { 0.001 - 0.002 * (v - 1.35) / 0.15 };
        let mut search = Search::new(estimates[1], slope_at(&sweep, estimates[1]), SPAN).unwrap();
        for s in &sweep {
            search.take(s.vdd, s.difference).unwrap();
        }
        let (low, high) = bracket(&run(search, line).0);
        assert!(low <= 1.425 && 1.425 <= high && high - low <= RESOLUTION + 1e-9, "{low} to {high}");

        // From 1.06 V the zero at 1.05 V is the nearer crossing
        let mut search = Search::new(1.06, slope_at(&sweep, 1.06), SPAN).unwrap();
        for s in &sweep {
            search.take(s.vdd, s.difference).unwrap();
        }
        assert_eq!(bracket(&run(search, line).0), (1.05, 1.05));
    }

    #[test]
    fn a_touch_of_zero_is_no_crossing() {
        // Cold slower everywhere and equal at exactly 1.2 V
        let touch = |v: f64| -0.05 * (v - 1.2).abs();
        let (found, _) = run(Search::new(1.2, 0.0, SPAN).unwrap(), touch);
        assert!(matches!(found, Found::None { .. }), "{found:?}");
    }

    #[test]
    fn garbled_search_inputs_fail() {
        assert!(Search::new(f64::NAN, 1.0, SPAN).is_err());
        assert!(Search::new(1.2, 1.0, (1.65, 0.9)).is_err());
        let mut search = Search::new(1.2, 1.0, SPAN).unwrap();
        assert!(search.take(1.2, f64::NAN).is_err());
        search.take(1.2, 0.001).unwrap();
        assert!(search.take(1.2, 0.002).is_err());
    }

    #[test]
    fn search_limit_is_a_count() {
        let mut search = Search::new(1.2, 1.0, SPAN).unwrap();
        for i in 0..MOST_PAIRS {
            search.take(1.0 + i as f64 * 1e-3, -0.001).unwrap();
        }
        assert!(search.take(1.5, -0.001).is_err());
    }

    #[test]
    fn worst_corner_in_both_orders() {
        // Hot slower, then cold slower (306.2 ps against 301.7 ps differ by more than 1% of 306.2 ps)
        assert_eq!(worst_corner(0.3062, 0.3017).unwrap(), Worst::Hot);
        assert_eq!(worst_corner(0.3017, 0.3062).unwrap(), Worst::Cold);
        assert!(worst_corner(f64::NAN, 0.3).is_err());
    }

    #[test]
    fn worst_corner_at_and_past_the_share() {
        // 25 ns and 24.75 ns differ by exactly 1% of the larger, which is no tie
        assert_eq!(measurement_share(25.0, 24.75), 0.25);
        assert_eq!(25.0 - 24.75, 0.25);
        assert_eq!(worst_corner(25.0, 24.75).unwrap(), Worst::Hot);
        assert_eq!(worst_corner(24.75, 25.0).unwrap(), Worst::Cold);

        // Just inside the share both are worst, and just past it one is
        assert_eq!(worst_corner(25.0, 24.7501).unwrap(), Worst::Both);
        assert_eq!(worst_corner(24.7499, 25.0).unwrap(), Worst::Cold);

        // Below 40 ps the floor of 0.4 ps holds: 20 ps against 19.61 ps is a tie, against 19.59 ps it is not
        assert_eq!(measurement_share(0.020, 0.0196), SHARE_FLOOR);
        assert_eq!(worst_corner(0.020, 0.01961).unwrap(), Worst::Both);
        assert_eq!(worst_corner(0.020, 0.01959).unwrap(), Worst::Hot);
    }

    #[test]
    fn a_model_names_its_larger_corner_in_both_orders() {
        // 0.1 ps apart is far inside the share, yet a model picks the larger
        assert_eq!(larger_corner(0.3001, 0.3000).unwrap(), Worst::Hot);
        assert_eq!(larger_corner(0.3000, 0.3001).unwrap(), Worst::Cold);
        assert_eq!(larger_corner(0.3, 0.3).unwrap(), Worst::Both);
        assert!(larger_corner(0.3, f64::INFINITY).is_err());
    }

    #[test]
    fn wrong_picks_share_no_corner() {
        assert!(Worst::Hot.disjoint(Worst::Cold) && Worst::Cold.disjoint(Worst::Hot));
        assert!(!Worst::Both.disjoint(Worst::Hot) && !Worst::Cold.disjoint(Worst::Both) && !Worst::Hot.disjoint(Worst::Hot));
    }
}
