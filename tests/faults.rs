// Planted fault checks

use ebcor::deck::{Point, arc_entry};
use ebcor::pod::reconstruct;
use ebcor::pool::{Measures, Pool};
use nalgebra::DMatrix;
use std::sync::atomic::Ordering;

mod common;

use common::{CELL, inverter, open_decks, point};

/// Corner that the single .lib line of a deck loads from cornerMOSlv.lib.
fn corner_line(deck: &str) -> String {
    let lines: Vec<&str> = deck.lines().filter(|line| line.trim_start().to_ascii_lowercase().starts_with(".lib")).collect();
    assert_eq!(lines.len(), 1, "deck must hold exactly one .lib line, found {lines:?}");
    let words: Vec<&str> = lines[0].split_whitespace().collect();
    assert_eq!(words.len(), 3, "garbled .lib line: {}", lines[0]);
    assert_eq!(words[1], "cornerMOSlv.lib", "the .lib line loads {} instead of the kit's corner library", words[1]);
    words[2].to_string()
}

/// Value of the single .temp line of a deck.
fn temp_line(deck: &str) -> f64 {
    let lines: Vec<&str> = deck.lines().filter(|line| line.trim_start().to_ascii_lowercase().starts_with(".temp")).collect();
    assert_eq!(lines.len(), 1, "deck must hold exactly one .temp line, found {lines:?}");
    let words: Vec<&str> = lines[0].split_whitespace().collect();
    assert_eq!(words.len(), 2, "garbled .temp line: {}", lines[0]);
    words[1].parse().unwrap_or_else(|_| panic!("garbled .temp line: {}", lines[0]))
}

/// Whether a cache entry holds the same measurements, allowing for the rounding of its JSON text.
fn same(entry: Option<Measures>, measures: &Measures) -> bool {
    entry.is_some_and(|entry| {
        entry.len() == measures.len()
            && entry.iter().all(|(name, value)| measures.get(name).is_some_and(|m| (m - value).abs() <= 1e-9 * m.abs()))
    })
}

// Cache key

#[test]
fn cache_key_separates_temperatures() {
    let (kit, decks) = open_decks();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &kit.spiceinit_path(), 1, true).unwrap();
    let stimulus = inverter();

    // Write the pair at 1.0 V, 2507 ps and 1 fF
    let cold_job = decks.arc_job(&stimulus, &point(1.0, -55.0), 2.507, 0.001).unwrap();
    let hot_job = decks.arc_job(&stimulus, &point(1.0, 125.0), 2.507, 0.001).unwrap();
    let (cold_deck, hot_deck) = (&cold_job.attempts[0], &hot_job.attempts[0]);
    assert_eq!(cold_deck.lines().count(), hot_deck.lines().count(), "cold and hot decks differ in length");
    let changed: Vec<(&str, &str)> = cold_deck.lines().zip(hot_deck.lines()).filter(|(a, b)| a != b).collect();
    assert_eq!(changed, [(".temp -55", ".temp 125")], "cold and hot decks must differ only in the .temp line");

    // Run and store the cold deck
    eprintln!("cache_key: running {}", cold_job.label);
    assert!(pool.lookup(cold_deck).is_none(), "cold deck found in an empty cache");
    let cold_measures = pool.run_job(&cold_job).unwrap();
    assert_eq!(pool.runs.load(Ordering::Relaxed), 1, "cold deck took more than one attempt");
    assert!(same(pool.lookup(cold_deck), &cold_measures), "cold deck was not stored under its own key");
    let cold = arc_entry(&stimulus, &cold_measures).unwrap();
    eprintln!("cache_key: -55 C cell_fall {:.1} ps, cell_rise {:.1} ps", cold.cell_fall * 1e3, cold.cell_rise * 1e3);

    // Look the hot deck up only after the cold one is stored
    eprintln!("cache_key: running {}", hot_job.label);
    assert!(
        pool.lookup(hot_deck).is_none(),
        "cache key drops temp: the 125 C deck found an entry before it ran, although only the -55 C deck is stored"
    );
    let hot_measures = pool.run_job(&hot_job).unwrap();
    assert_eq!(pool.hits.load(Ordering::Relaxed), 0, "cache key drops temp: the 125 C deck was served from the cache");
    assert_eq!(pool.runs.load(Ordering::Relaxed), 2, "hot deck took more than one attempt");
    let hot = arc_entry(&stimulus, &hot_measures).unwrap();
    eprintln!("cache_key: 125 C cell_fall {:.1} ps, cell_rise {:.1} ps", hot.cell_fall * 1e3, hot.cell_rise * 1e3);

    // Compare the two values
    // The pair measured 300.2 ps cold and 163.9 ps hot, so a 100 ps margin is far above run noise.
    let difference = cold.cell_fall - hot.cell_fall;
    assert!(
        difference > 0.100,
        "cache key drops temp: 125 C cell_fall {:.1} ps is not its own value, -55 C gave {:.1} ps",
        hot.cell_fall * 1e3,
        cold.cell_fall * 1e3
    );

    // Check that both entries stand apart
    assert!(same(pool.lookup(hot_deck), &hot_measures), "cache key drops temp: the 125 C entry is not its own");
    assert!(same(pool.lookup(cold_deck), &cold_measures), "cache key drops temp: the -55 C entry was overwritten");
    eprintln!("cache_key: both entries kept apart");
}

// Reconstruction

#[test]
fn reconstruction_solves_sampled_basis() {
    // Sample rows 2 and 0, whose P^T U is [[1, 3], [2, 1]]
    let u = DMatrix::from_row_slice(5, 2, &[2.0, 1.0, 0.5, -1.0, 1.0, 3.0, 1.0, 1.0, -2.0, 0.5]);
    let indices = [2, 0];
    let sampled = [10.0, 5.0];

    // Solve c1 + 3 c2 = 10 and 2 c1 + c2 = 5 by hand, so c = (1, 3) and f = U c
    let expected = [5.0, -2.5, 10.0, 4.0, -0.5];
    eprintln!("reconstruction: rebuilding 5 rows from rows 2 and 0");
    let rebuilt = reconstruct(&u, &indices, &sampled).unwrap();
    assert_eq!(rebuilt.len(), expected.len(), "reconstruction returned {} rows", rebuilt.len());
    for (row, (&got, &want)) in rebuilt.iter().zip(expected.iter()).enumerate() {
        assert!(
            (got - want).abs() < 1e-12,
            "reconstruction skips solve: row {row} is {got}, the hand calculation gives {want} (rebuilt {:?})",
            rebuilt.as_slice()
        );
    }
    eprintln!("reconstruction: every row matches the hand calculation");
}

// Temperature sign

#[test]
fn temperature_sign_deck_line() {
    let (_kit, decks) = open_decks();
    let stimulus = inverter();
    for temp in [-55.0, 55.0, 125.0] {
        let at = point(0.9, temp);
        eprintln!("temperature_sign: reading .temp back at {}", at.label());

        // Read every kind of deck
        let arc = decks.arc_job(&stimulus, &at, 0.0966, 0.0468).unwrap();
        let capacitance = decks.capacitance_job(&stimulus, &at, 0.0966, 0.0234).unwrap();
        let truth = decks.truth_job(CELL, &["A".to_string()], &["Y".to_string()], &at).unwrap();
        for deck in arc.attempts.iter().chain(&capacitance.attempts).chain(&truth.attempts) {
            let written = temp_line(deck);
            assert_eq!(written, temp, "temperature sign flipped: the deck for {temp} C says .temp {written}");
        }
    }
}

#[test]
fn temperature_sign_ngspice_pair() {
    let (kit, decks) = open_decks();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &kit.spiceinit_path(), 1, false).unwrap();
    let stimulus = inverter();

    // Run both temperatures at 0.90 V, 96.6 ps and 46.8 fF
    let mut cell_fall = Vec::new();
    for temp in [-55.0, 55.0] {
        let job = decks.arc_job(&stimulus, &point(0.9, temp), 0.0966, 0.0468).unwrap();
        eprintln!("temperature_sign: running {}", job.label);
        let entry = arc_entry(&stimulus, &pool.run_job(&job).unwrap()).unwrap();
        eprintln!("temperature_sign: {temp} C cell_fall {:.1} ps", entry.cell_fall * 1e3);
        cell_fall.push(entry.cell_fall);
    }

    // Require the cold run to be more than 10% slower
    let (cold, hot) = (cell_fall[0], cell_fall[1]);
    assert!(
        cold > 1.10 * hot,
        "temperature sign flipped: -55 C cell_fall {:.1} ps is not more than 10% slower than +55 C {:.1} ps",
        cold * 1e3,
        hot * 1e3
    );
}

// Process corner

#[test]
fn process_corner_deck_line() {
    let (_kit, decks) = open_decks();
    let stimulus = inverter();
    for process in ["ss", "ff", "tt"] {
        let at = Point { process: process.to_string(), vdd: 1.08, temp: 125.0 };
        eprintln!("process_corner: reading the .lib line back at {}", at.label());

        // Read every kind of deck
        let arc = decks.arc_job(&stimulus, &at, 0.0966, 0.0468).unwrap();
        let capacitance = decks.capacitance_job(&stimulus, &at, 0.0966, 0.0234).unwrap();
        let truth = decks.truth_job(CELL, &["A".to_string()], &["Y".to_string()], &at).unwrap();
        for deck in arc.attempts.iter().chain(&capacitance.attempts).chain(&truth.attempts) {
            let written = corner_line(deck);
            assert_eq!(written, format!("mos_{process}"), "process corner swapped: the deck for a {process} target loads {written}");
        }
    }

    // A made-up corner is refused before any deck is written
    let nokit = Point { process: "nokit".to_string(), vdd: 1.08, temp: 125.0 };
    assert!(decks.arc_job(&stimulus, &nokit, 0.0966, 0.0468).is_err(), "a deck was written for the unknown corner nokit");
}
