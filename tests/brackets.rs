// Direct brackets against a second simulation

use ebcor::crossing::{Found, Next, SPAN, Search};
use ebcor::deck::{Decks, Point, StepRule, Stimulus, arc_entry};
use ebcor::stages::inversion::{entry_difference, entry_pair};
use ebcor::kit::Kit;
use ebcor::liberty::read_header;
use ebcor::pool::Pool;
use std::collections::BTreeMap;
use std::path::Path;

/// The sample flow's step rule.
const STEP: StepRule = StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 };

fn open_decks(cells: &[&str]) -> (Kit, Decks) {
    let kit = Kit::open("ihp-sg13g2").expect("opening the ihp-sg13g2 kit");
    let liberty = std::fs::read_to_string(kit.liberty_path("typ_1p20V_25C")).expect("reading the kit's Liberty");
    let header = read_header(&liberty).expect("reading the kit's Liberty header");
    let digest = kit.digest().expect("computing the kit digest");
    let subckts = cells.iter().map(|c| (c.to_string(), kit.subckt(c).expect("reading a subcircuit"))).collect();
    let decks = Decks::load(Path::new("decks"), digest, header, subckts, STEP).expect("loading the deck templates");
    (kit, decks)
}

fn inverter() -> Stimulus {
    Stimulus { cell: "sg13g2_inv_2".into(), output: "Y".into(), related: "A".into(), side: BTreeMap::new(), positive: false }
}

#[test]
fn inv_2_middle_crossing_lies_inside_its_bracket() {
    eprintln!("inv_2 cell_fall at 329.4 ps and 129.6 fF: bracket by paired runs, then ten runs at each temperature");
    let (kit, decks) = open_decks(&["sg13g2_inv_2"]);
    let stimulus = inverter();
    let (slew, load, cell_fall) = (0.3294, 0.1296, 1);

    // Bracket from 1.25 V with hot minus cold rising about 50 ps/V
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &kit.spiceinit_path(), 2, true).unwrap();
    let mut search = Search::new(1.25, 0.05, SPAN).unwrap();
    let found = loop {
        match search.next() {
            Next::Run(vdd) => {
                let (cold, hot) = entry_pair(&decks, "tt", &stimulus, slew, load, vdd, STEP).unwrap();
                let (cold, hot) = pool.run_pair(&cold, &hot).unwrap();
                let difference = entry_difference(&stimulus, cell_fall, &cold, &hot).unwrap();
                eprintln!("pair at {vdd} V: hot minus cold {:+.3} ps", difference * 1e3);
                search.take(vdd, difference).unwrap();
            }
            Next::Done(found) => break found,
        }
    };
    let Found::Bracket { low, high } = found else { panic!("no crossing from 0.90 V to 1.65 V: {found:?}") };
    eprintln!("bracket {} V to {} V", low.vdd, high.vdd);
    assert!(high.vdd - low.vdd <= 0.010 + 1e-9);

    // Second simulation: every deck runs again, one temperature at a time, 10 mV apart around the bracket
    let fresh = tempfile::tempdir().unwrap();
    let second = Pool::new(fresh.path(), &kit.spiceinit_path(), 2, false).unwrap();
    let middle = (low.vdd + high.vdd) / 2.0;
    let supplies: Vec<f64> = (0..10).map(|i| ((middle - 0.045 + 0.01 * i as f64) * 1e4).round() / 1e4).collect();
    let mut differences = Vec::new();
    for vdd in &supplies {
        let at = |temp: f64| -> f64 {
            let job = decks.arc_job_with(&stimulus, &Point { process: "tt".into(), vdd: *vdd, temp }, slew, load, STEP).unwrap();
            arc_entry(&stimulus, &second.run_job(&job).unwrap()).unwrap().cell_fall
        };
        let (cold, hot) = (at(-55.0), at(125.0));
        eprintln!("{vdd} V: {:.3} ps at -55 C, {:.3} ps at 125 C", cold * 1e3, hot * 1e3);
        differences.push(hot - cold);
    }

    // One sign change, placed by linear interpolation, inside the bracket
    let changes: Vec<usize> = (0..9).filter(|i| differences[*i].signum() != differences[i + 1].signum()).collect();
    assert_eq!(changes.len(), 1, "differences {differences:?}");
    let i = changes[0];
    let crossing = supplies[i] + differences[i] / (differences[i] - differences[i + 1]) * (supplies[i + 1] - supplies[i]);
    eprintln!("second simulation crosses at {crossing:.4} V");
    assert!(low.vdd <= crossing && crossing <= high.vdd, "crossing {crossing} V outside the bracket {} V to {} V", low.vdd, high.vdd);

    // Below the crossing the cold corner is slower in both
    assert!(low.difference < 0.0 && differences[0] < 0.0, "bracket low {:?}, second run {:?}", low, differences[0]);
    assert!(high.difference > 0.0 && differences[9] > 0.0);
}

#[test]
fn a_pair_runs_both_decks_at_the_longer_window() {
    eprintln!("run_pair: nand3_1 A at 18.6 ps into 0.6 pF and 0.95 V, whose cold deck alone needs a second attempt");
    let cell = "sg13g2_nand3_1";
    let (kit, decks) = open_decks(&[cell]);
    let side = BTreeMap::from([("B".to_string(), true), ("C".to_string(), true)]);
    let stimulus = Stimulus { cell: cell.into(), output: "Y".into(), related: "A".into(), side, positive: false };
    let (cold, hot) = entry_pair(&decks, "tt", &stimulus, 0.0186, 0.6, 0.95, STEP).unwrap();

    // The two decks of every attempt differ only in their .temp line
    for (c, h) in cold.attempts.iter().zip(&hot.attempts) {
        let differing: Vec<(&str, &str)> = c.lines().zip(h.lines()).filter(|(a, b)| a != b).collect();
        assert_eq!(differing, vec![(".temp -55", ".temp 125")]);
    }

    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &kit.spiceinit_path(), 1, true).unwrap();
    let (cold_result, hot_result) = pool.run_pair(&cold, &hot).unwrap();

    // 2% of 0.95 V is 19 mV: attempt 1 left 19.8 mV cold and 17.9 mV hot on this machine, so
    // the hot deck settled on its own first attempt, yet both results come from the second
    let hot_first = pool.lookup(&hot.attempts[0]).expect("the hot deck of attempt 1 ran");
    let cold_first = pool.lookup(&cold.attempts[0]).expect("the cold deck of attempt 1 ran");
    eprintln!("attempt 1: settle_first {:.4} V cold, {:.4} V hot", cold_first["settle_first"], hot_first["settle_first"]);
    assert!(cold_first["settle_first"] > 0.019);
    assert!(hot_first["settle_first"].abs() <= 0.019, "the hot deck must settle at attempt 1 for this case to show the pairing");
    assert_eq!(pool.lookup(&hot.attempts[1]).as_ref(), Some(&hot_result));
    assert_eq!(pool.lookup(&cold.attempts[1]).as_ref(), Some(&cold_result));
    assert!(pool.lookup(&hot.attempts[2]).is_none());

    // Pairs of unequal attempt counts are refused
    let mut short = hot.clone();
    short.attempts.pop();
    assert!(pool.run_pair(&cold, &short).is_err());
}
