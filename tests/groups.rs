// Grouped ngspice runs against single decks

use ebcor::deck::arc_entry;
use ebcor::group::{Parts, Templates, group_deck};
use ebcor::kit::Kit;
use ebcor::pool::{Job, Measures, Pool};
use std::path::Path;
use std::sync::atomic::Ordering;

mod common;

use common::{inverter, open_decks, point};

fn templates() -> Templates {
    Templates::load(Path::new("decks")).expect("loading the group templates")
}

/// A pool on its own build folder, without the cache and without groups.
fn single_pool(kit: &Kit) -> (tempfile::TempDir, Pool) {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &kit.spiceinit_path(), 1, false).unwrap();
    (build, pool)
}

/// A pool that runs grouped jobs in groups, without the cache.
fn group_pool(kit: &Kit, jobs: usize) -> (tempfile::TempDir, Pool) {
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &kit.spiceinit_path(), jobs, false).unwrap().with_groups(Path::new("decks")).unwrap();
    (build, pool)
}

/// Runs single decks as one group deck and returns each entry's result.
fn run_as_group(pool: &Pool, decks: &[(String, String)]) -> Vec<anyhow::Result<Measures>> {
    let parts: Vec<(String, Parts)> = decks.iter().map(|(label, deck)| (label.clone(), Parts::of(deck).unwrap())).collect();
    let entries: Vec<(&str, &Parts)> = parts.iter().map(|(label, p)| (label.as_str(), p)).collect();
    let group = group_deck(&templates(), &entries).unwrap();
    pool.run_group(&group).unwrap()
}

fn print_measures(what: &str, measures: &Measures) {
    let values: Vec<String> = measures.iter().map(|(name, value)| format!("{name} {value:e}")).collect();
    eprintln!("{what}: {}", values.join(", "));
}

#[test]
fn grouped_entries_equal_their_single_decks_in_both_orders() {
    let (kit, decks) = open_decks();
    let at = point(1.2, 25.0);

    // Three loads and two slews give two stop times and two maximum steps among them.
    // Read by alter, 18.374 fF lies 3.2e-30 F from the parser's value, so it needs the entry's reference load.
    let requests = [(0.0186, 0.0012), (0.0186, 0.018374), (0.0186, 0.0469), (0.3, 0.0012), (0.3, 0.0469)];
    let entries: Vec<(String, String)> = requests
        .iter()
        .map(|(slew, load)| {
            let job = decks.arc_job(&inverter(), &at, *slew, *load).unwrap();
            (job.label, job.attempts[0].clone())
        })
        .collect();
    let tran_lines: std::collections::BTreeSet<&str> = entries.iter().filter_map(|(_, d)| d.lines().find(|l| l.starts_with(".tran"))).collect();
    let steps: std::collections::BTreeSet<&str> = tran_lines.iter().map(|l| l.split_whitespace().nth(1).unwrap()).collect();
    let stops: std::collections::BTreeSet<&str> = tran_lines.iter().map(|l| l.split_whitespace().nth(2).unwrap()).collect();
    assert!(steps.len() >= 2 && stops.len() >= 2, "steps {steps:?}, stops {stops:?}");

    let (_single_build, single) = single_pool(&kit);
    let alone: Vec<Measures> = entries
        .iter()
        .map(|(label, deck)| {
            eprintln!("single: {label}");
            single.run_deck(deck, label).unwrap()
        })
        .collect();

    let (_group_build, grouped) = group_pool(&kit, 1);
    eprintln!("group of {} entries in order", entries.len());
    let forward = run_as_group(&grouped, &entries);
    let mut reversed_entries = entries.clone();
    reversed_entries.reverse();
    eprintln!("group of {} entries in reverse order", entries.len());
    let mut backward = run_as_group(&grouped, &reversed_entries);
    backward.reverse();

    for ((single, first), second) in alone.iter().zip(&forward).zip(&backward) {
        print_measures("single", single);
        let (first, second) = (first.as_ref().unwrap(), second.as_ref().unwrap());
        assert_eq!(single, first, "forward group differs from the single deck");
        assert_eq!(single, second, "reversed group differs from the single deck");
    }

    // The two slews at 1.2 fF must give different delays
    assert_ne!(alone[0]["delay_first"], alone[3]["delay_first"]);
}

#[test]
fn an_alter_of_a_missing_source_fails_its_entries() {
    let (kit, decks) = open_decks();
    let at = point(1.2, 25.0);
    let entries: Vec<(String, String)> = [0.0186, 0.3]
        .iter()
        .map(|slew| {
            let job = decks.arc_job(&inverter(), &at, *slew, 0.0184).unwrap();
            (job.label, job.attempts[0].clone())
        })
        .collect();
    let parts: Vec<(String, Parts)> = entries.iter().map(|(label, deck)| (label.clone(), Parts::of(deck).unwrap())).collect();
    let refs: Vec<(&str, &Parts)> = parts.iter().map(|(label, p)| (label.as_str(), p)).collect();
    let mut group = group_deck(&templates(), &refs).unwrap();

    // Name a source that the deck does not have, as a loop that altered vin would
    assert_eq!(group.text.matches("alter @vA[pwl]").count(), 2);
    group.text = group.text.replace("alter @vA[pwl]", "alter @vin[pwl]");
    let (_build, pool) = group_pool(&kit, 1);
    let results = pool.run_group(&group).unwrap();
    for (n, result) in results.iter().enumerate() {
        let message = format!("{:#}", result.as_ref().expect_err("an entry whose alter failed must fail"));
        eprintln!("entry {}: {message}", n + 1);
        assert!(message.contains("no such device"), "{message}");
    }

    // Without the error line the second entry still fails on its ramp, which is the first entry's
    let log = std::fs::read_to_string(pool.build.join("runs").join(format!("p{}-w0", std::process::id())).join("group.log")).unwrap();
    let quiet: String = log.lines().filter(|l| !l.contains("no such device")).map(|l| format!("{l}\n")).collect();
    let reread = ebcor::group::read_log(&quiet, &group.expects).unwrap();
    assert!(reread[0].is_ok(), "the first entry runs on the netlist's own ramp");
    let message = format!("{:#}", reread[1].as_ref().unwrap_err());
    eprintln!("entry 2 without its error line: {message}");
    assert!(message.contains("input slew"), "{message}");
}

#[test]
fn failed_and_unsettled_entries_run_again_alone() {
    let (kit, decks) = open_decks();
    let at = point(1.2, 25.0);
    let jobs: Vec<Job> = [0.0012, 0.0049, 0.0184, 0.0469].iter().map(|load| decks.arc_job(&inverter(), &at, 0.0186, *load).unwrap()).collect();

    // Give one entry a stop time that ngspice refuses, and cut another short of its second output edge
    let mut jobs = jobs;
    let refused = jobs[1].attempts[0].lines().map(|l| if l.starts_with(".tran") { ".tran 1e-3n -1n 0 1e-3n".to_string() } else { l.to_string() }).collect::<Vec<_>>().join("\n") + "\n";
    jobs[1].attempts = vec![refused];
    let second_edge = jobs[2].attempts[0].lines().find(|l| l.starts_with("vA ")).unwrap().split_whitespace().nth(9).unwrap().to_string();
    let short = jobs[2].attempts[0].lines().map(|l| if l.starts_with(".tran") { l.replacen(l.split_whitespace().nth(2).unwrap(), &second_edge, 1) } else { l.to_string() }).collect::<Vec<_>>().join("\n") + "\n";
    eprintln!("short window ends at the second input edge, {second_edge}");
    jobs[2].attempts[0] = short;

    let (_build, pool) = group_pool(&kit, 1);
    let results = pool.run_all("failing entries", &jobs);
    for (job, result) in jobs.iter().zip(&results) {
        eprintln!("{}: {:?}", job.label, result.as_ref().map(|_| "ok").map_err(|e| format!("{e:#}")));
    }
    assert!(results[1].is_err(), "a deck whose tran cannot run gets no value");
    assert_eq!(pool.group_runs.load(Ordering::Relaxed), 1);
    assert_eq!(pool.grouped.load(Ordering::Relaxed), 2);
    assert_eq!(pool.alone.load(Ordering::Relaxed), 2);

    // One group of four, the refused deck alone, the short deck alone and its second attempt
    assert_eq!(pool.runs.load(Ordering::Relaxed), 2 + 1 + 2);

    // The others equal their single decks, and the short one its second attempt with the doubled window
    let (_single_build, single) = single_pool(&kit);
    for n in [0, 3] {
        assert_eq!(results[n].as_ref().unwrap(), &single.run_deck(&jobs[n].attempts[0], &jobs[n].label).unwrap());
    }
    assert_eq!(results[2].as_ref().unwrap(), &single.run_deck(&jobs[2].attempts[1], &jobs[2].label).unwrap());
}

#[test]
fn temperature_pair_runs_as_two_groups() {
    // inv_2 cell_fall at 96.6 ps and 46.8 fF, 0.90 V: 185.5 ps at -55 C against 165.2 ps at +55 C
    let (kit, decks) = open_decks();
    let (cold, hot) = (point(0.9, -55.0), point(0.9, 55.0));
    let pair = |load: f64| (decks.arc_job(&inverter(), &cold, 0.0966, load).unwrap(), decks.arc_job(&inverter(), &hot, 0.0966, load).unwrap());
    let pairs = vec![pair(0.0468), pair(0.0184)];
    let (_build, pool) = group_pool(&kit, 2);
    let results = pool.run_pairs_ok("temperature pair", &pairs).unwrap();
    assert_eq!(pool.group_runs.load(Ordering::Relaxed), 2, "one group at each temperature");
    assert_eq!(pool.grouped.load(Ordering::Relaxed), 4);

    // Both values equal their single decks
    let (_single_build, single) = single_pool(&kit);
    let (cold_job, hot_job) = &pairs[0];
    assert_eq!(results[0].0, single.run_deck(&cold_job.attempts[0], &cold_job.label).unwrap());
    assert_eq!(results[0].1, single.run_deck(&hot_job.attempts[0], &hot_job.label).unwrap());

    // Hold both to the step rule's 0.3%, so that a swapped temperature or edge fails
    let cell_fall = |m: &Measures| arc_entry(&inverter(), m).unwrap().cell_fall * 1e3;
    let (at_cold, at_hot) = (cell_fall(&results[0].0), cell_fall(&results[0].1));
    eprintln!("cell_fall {at_cold:.3} ps at -55 C, {at_hot:.3} ps at +55 C");
    assert!((at_cold / 185.5 - 1.0).abs() < 0.003, "{at_cold} ps at -55 C");
    assert!((at_hot / 165.2 - 1.0).abs() < 0.003, "{at_hot} ps at +55 C");
}

#[test]
fn cached_entries_are_not_grouped_again() {
    let (kit, decks) = open_decks();
    let jobs: Vec<Job> = [0.0012, 0.0049, 0.0184].iter().map(|load| decks.arc_job(&inverter(), &point(1.2, 25.0), 0.0186, *load).unwrap()).collect();
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(build.path(), &kit.spiceinit_path(), 2, true).unwrap().with_groups(Path::new("decks")).unwrap();

    // Three entries on two workers make groups of two and one, and the one runs alone
    let first = pool.run_all_ok("first batch", &jobs).unwrap();
    assert_eq!((pool.group_runs.load(Ordering::Relaxed), pool.grouped.load(Ordering::Relaxed), pool.runs.load(Ordering::Relaxed)), (1, 2, 3));

    // Every deck is then in the cache under its own key
    let second = pool.run_all_ok("second batch", &jobs).unwrap();
    assert_eq!(first, second);
    assert_eq!((pool.group_runs.load(Ordering::Relaxed), pool.runs.load(Ordering::Relaxed), pool.hits.load(Ordering::Relaxed)), (1, 3, 3));
}
