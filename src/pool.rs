// ngspice job pool and result cache

use anyhow::{Context, Result, anyhow, bail, ensure};
use rayon::prelude::*;
use sha2::{Digest, Sha256};
use crate::group::{GroupDeck, Parts, Templates, group_deck, group_size, read_log, split_sizes};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

pub type Measures = crate::group::Values;

/// Decks of one common text, each with its label and parts.
type Bucket<'a> = Vec<(&'a str, &'a str, Parts)>;

/// A measured value that must lie near a rail before the run counts.
#[derive(Clone, Debug)]
pub struct Settle {
    pub name: String,
    pub target: f64,
    pub tolerance: f64,
}

/// One point to simulate, as deck texts for each attempt.
///
/// The first attempt of a job marked `group` can run as an entry of a group deck.
#[derive(Clone, Debug)]
pub struct Job {
    pub label: String,
    pub attempts: Vec<String>,
    pub settle: Vec<Settle>,
    pub group: bool,
}

pub struct Pool {
    pub build: PathBuf,
    pub spiceinit: PathBuf,
    pub pdk_root: Option<PathBuf>,
    pub jobs: usize,
    pub use_cache: bool,
    threads: rayon::ThreadPool,
    groups: Option<Templates>,
    fresh: Mutex<HashMap<String, Measures>>,
    pub runs: AtomicUsize,
    pub hits: AtomicUsize,
    pub failures: AtomicUsize,
    pub group_runs: AtomicUsize,
    pub grouped: AtomicUsize,
    pub alone: AtomicUsize,
}

pub fn deck_key(text: &str) -> String {
    crate::kit::hex(&Sha256::digest(text.as_bytes()))
}

/// Names of the .meas lines of a deck.
pub fn measure_names(deck: &str) -> Vec<String> {
    deck.lines()
        .filter_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            (words.len() >= 3 && words[0].eq_ignore_ascii_case(".meas")).then(|| words[2].to_ascii_lowercase())
        })
        .collect()
}

/// A requested measurement that the run left unset, such as an edge that never crossed.
#[derive(Debug)]
pub struct Unset(pub String);

impl std::fmt::Display for Unset {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{}", self.0)
    }
}

impl std::error::Error for Unset {}

/// Reads every requested measurement from an ngspice log.
pub fn parse_log(log: &str, names: &[String]) -> Result<Measures> {
    let mut unset = Vec::new();
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with("error: measure") {
            unset.push(line.trim().to_string());
        } else if lower.contains("error") || lower.contains("fatal") || lower.contains("aborted") {
            bail!("ngspice reported: {}", line.trim());
        }
    }
    if !unset.is_empty() {
        return Err(Unset(format!("ngspice left measurements unset: {}", unset.join("; "))).into());
    }
    let mut found = Measures::new();
    for line in log.lines() {
        let mut parts = line.splitn(2, '=');
        let (Some(left), Some(right)) = (parts.next(), parts.next()) else { continue };
        let name = left.trim().to_ascii_lowercase();
        if !names.contains(&name) || found.contains_key(&name) {
            continue;
        }
        let word = right.split_whitespace().next().unwrap_or("");
        let value: f64 = word.parse().map_err(|_| anyhow!("measurement {name} is unset ({})", right.trim()))?;
        if !value.is_finite() {
            bail!("measurement {name} is not finite");
        }
        found.insert(name, value);
    }
    for name in names {
        if !found.contains_key(name) {
            bail!("measurement {name} is missing from the log");
        }
    }
    Ok(found)
}

impl Pool {
    pub fn new(build: &Path, spiceinit: &Path, jobs: usize, use_cache: bool) -> Result<Pool> {
        let jobs = jobs.max(1);
        let threads = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;

        // Take PDK_ROOT from the kit's PDK_ROOT/NAME/libs.tech/ngspice/.spiceinit, which its OSDI lines need
        let pdk_root = spiceinit.ancestors().nth(4).filter(|root| !root.as_os_str().is_empty()).map(Path::to_path_buf);
        std::fs::create_dir_all(build.join("cache"))?;
        Ok(Pool {
            build: build.to_path_buf(),
            spiceinit: spiceinit.to_path_buf(),
            pdk_root,
            jobs,
            use_cache,
            threads,
            groups: None,
            fresh: Mutex::new(HashMap::new()),
            runs: AtomicUsize::new(0),
            hits: AtomicUsize::new(0),
            failures: AtomicUsize::new(0),
            group_runs: AtomicUsize::new(0),
            grouped: AtomicUsize::new(0),
            alone: AtomicUsize::new(0),
        })
    }

    /// Runs the first attempts of grouped jobs as group decks written from the templates in a folder.
    pub fn with_groups(mut self, folder: &Path) -> Result<Pool> {
        self.groups = Some(Templates::load(folder)?);
        Ok(self)
    }

    fn cache_path(&self, key: &str) -> PathBuf {
        self.build.join("cache").join(&key[..2]).join(format!("{key}.json"))
    }

    pub fn lookup(&self, deck: &str) -> Option<Measures> {
        if !self.use_cache {
            return None;
        }
        let text = std::fs::read_to_string(self.cache_path(&deck_key(deck))).ok()?;
        serde_json::from_str(&text).ok()
    }

    fn store(&self, deck: &str, measures: &Measures) -> Result<()> {
        let path = self.cache_path(&deck_key(deck));
        std::fs::create_dir_all(path.parent().unwrap())?;
        let temporary = path.with_extension(format!("tmp{}", std::process::id()));
        std::fs::write(&temporary, serde_json::to_string(measures)?)?;
        std::fs::rename(&temporary, &path)?;
        Ok(())
    }

    /// Runs one deck text in this worker's folder, or takes it from the cache.
    pub fn run_deck(&self, deck: &str, label: &str) -> Result<Measures> {
        if let Some(measures) = self.fresh.lock().unwrap().get(&deck_key(deck)) {
            return Ok(measures.clone());
        }
        if let Some(measures) = self.lookup(deck) {
            self.hits.fetch_add(1, Ordering::Relaxed);
            return Ok(measures);
        }
        let folder = self.worker_folder()?;
        std::fs::write(folder.join("deck.sp"), deck)?;
        let output = self.ngspice(&folder)?.arg("deck.sp").output().context("starting ngspice")?;
        self.runs.fetch_add(1, Ordering::Relaxed);
        let log = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));

        let parsed = if output.status.success() {
            parse_log(&log, &measure_names(deck))
        } else {
            Err(anyhow!("ngspice exited with {}", output.status))
        };
        match parsed {
            Ok(measures) => {
                self.store(deck, &measures)?;
                Ok(measures)
            }
            Err(err) => {
                let kept = self.keep_failed(deck, &log, label)?;
                Err(err.context(format!("{label}: run failed, deck kept as {}", kept.display())))
            }
        }
    }

    /// This worker's run folder, with the kit's .spiceinit beside the decks.
    fn worker_folder(&self) -> Result<PathBuf> {
        let worker = rayon::current_thread_index().unwrap_or(0);
        // Keep each process to its own folders, so that two flows on one build never share a worker's deck
        let folder = self.build.join("runs").join(format!("p{}-w{worker}", std::process::id()));
        std::fs::create_dir_all(&folder)?;
        std::fs::copy(&self.spiceinit, folder.join(".spiceinit")).context("copying .spiceinit")?;
        Ok(folder)
    }

    /// An ngspice command in batch mode on one thread, in a run folder, with the kit's PDK_ROOT.
    fn ngspice(&self, folder: &Path) -> Result<Command> {
        let root = self.pdk_root.as_ref().with_context(|| format!("{} is not PDK_ROOT/NAME/libs.tech/ngspice/.spiceinit", self.spiceinit.display()))?;
        let mut command = Command::new("ngspice");
        command.arg("-b").current_dir(folder).env("PDK", "ihp-sg13g2").env("PDK_ROOT", root).env("OMP_NUM_THREADS", "1");
        Ok(command)
    }

    /// Runs a group deck with its log in one file, so that errors stay in order with the entry markers.
    ///
    /// Anything that ngspice still writes to its standard output or error is read as lying
    /// outside every entry, so that it fails the group when it reports an error.
    pub fn run_group(&self, group: &GroupDeck) -> Result<Vec<Result<Measures>>> {
        let folder = self.worker_folder()?;
        let log_path = folder.join("group.log");
        let _ = std::fs::remove_file(&log_path);
        std::fs::write(folder.join("group.sp"), &group.text)?;
        let output = self.ngspice(&folder)?.arg("-o").arg("group.log").arg("group.sp").output().context("starting ngspice")?;
        self.group_runs.fetch_add(1, Ordering::Relaxed);
        let log = std::fs::read_to_string(&log_path).context("ngspice wrote no group log")?;
        let log = format!("{log}\n{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        ensure!(output.status.success(), "ngspice exited with {}", output.status);
        read_log(&log, &group.expects).map_err(|err| err.context("the group's log"))
    }

    /// Runs the first attempt of every grouped job that the cache does not hold, in groups of one circuit.
    ///
    /// Each entry's values are stored under its own single deck's key and held for the jobs
    /// of this batch. An entry that fails in its group is left to run alone. Returns the keys held.
    fn run_groups(&self, stage: &str, jobs: &[&Job], report: &(dyn Fn(String) + Sync)) -> Vec<String> {
        let Some(templates) = &self.groups else { return Vec::new() };

        // Gather the decks by their common text
        let mut seen = std::collections::HashSet::new();
        let mut buckets: Vec<(String, Bucket)> = Vec::new();
        let mut index: HashMap<String, usize> = HashMap::new();
        for job in jobs.iter().filter(|job| job.group) {
            let Some(deck) = job.attempts.first() else { continue };
            if !seen.insert(deck_key(deck)) || self.lookup(deck).is_some() {
                continue;
            }
            let Ok(parts) = Parts::of(deck) else { continue };
            let common = parts.common();
            let slot = *index.entry(common.clone()).or_insert_with(|| {
                buckets.push((common, Vec::new()));
                buckets.len() - 1
            });
            buckets[slot].1.push((job.label.as_str(), deck.as_str(), parts));
        }

        // Split the buckets so that every worker has work
        let total: usize = buckets.iter().map(|b| b.1.len()).filter(|n| *n > 1).sum();
        if total == 0 {
            return Vec::new();
        }
        let size = group_size(total, self.jobs);
        let mut groups: Vec<&[(&str, &str, Parts)]> = Vec::new();
        for (_, entries) in &buckets {
            let mut rest = entries.as_slice();
            for count in split_sizes(entries.len(), size) {
                let (group, after) = rest.split_at(count);
                if count > 1 {
                    groups.push(group);
                }
                rest = after;
            }
        }
        let total: usize = groups.iter().map(|g| g.len()).sum();
        report(format!("{stage}: {total} decks in {} groups", groups.len()));

        let done = AtomicUsize::new(0);
        let held: Vec<Vec<String>> = self.threads.install(|| {
            groups
                .par_iter()
                .map(|group| {
                    let keys = self.run_one_group(templates, group);
                    let count = done.fetch_add(1, Ordering::Relaxed) + 1;
                    if tenth(count, groups.len()) {
                        report(format!("{stage}: {count}/{} groups done", groups.len()));
                    }
                    keys
                })
                .collect()
        });
        held.concat()
    }

    /// Runs one group, stores and holds every entry that it settled, and reports the others.
    fn run_one_group(&self, templates: &Templates, group: &[(&str, &str, Parts)]) -> Vec<String> {
        let entries: Vec<(&str, &Parts)> = group.iter().map(|(label, _, parts)| (*label, parts)).collect();
        let outcome = group_deck(templates, &entries).map(|deck| {
            let results = self.run_group(&deck);
            (deck, results)
        });
        let (deck, results) = match outcome {
            Ok((deck, Ok(results))) => (Some(deck), results),
            Ok((deck, Err(err))) => (Some(deck), group.iter().map(|_| Err(anyhow!("{err:#}"))).collect()),
            Err(err) => (None, group.iter().map(|_| Err(anyhow!("{err:#}"))).collect()),
        };

        let mut held = Vec::new();
        let mut misses = Vec::new();
        for ((label, single, _), result) in group.iter().zip(results) {
            match result.and_then(|measures| self.store(single, &measures).map(|_| measures)) {
                Ok(measures) => {
                    let key = deck_key(single);
                    self.fresh.lock().unwrap().insert(key.clone(), measures);
                    held.push(key);
                    self.runs.fetch_add(1, Ordering::Relaxed);
                    self.grouped.fetch_add(1, Ordering::Relaxed);
                }
                Err(err) => misses.push(format!("{label}: {err:#}")),
            }
        }
        if !misses.is_empty() {
            self.alone.fetch_add(misses.len(), Ordering::Relaxed);
            let kept = deck.as_ref().and_then(|d| self.keep_group(d).ok()).map_or("no group deck".to_string(), |p| format!("group deck kept as {}", p.display()));
            eprintln!("{} of {} grouped entries run again alone ({kept}):\n  {}", misses.len(), group.len(), misses.join("\n  "));
        }
        held
    }

    /// Keeps a group deck that failed, with its log, for inspection.
    fn keep_group(&self, group: &GroupDeck) -> Result<PathBuf> {
        let folder = self.build.join("failed");
        std::fs::create_dir_all(&folder)?;
        let path = folder.join(format!("group_{}.sp", &deck_key(&group.text)[..8]));
        std::fs::write(&path, &group.text)?;
        let worker_log = self.worker_folder()?.join("group.log");
        if worker_log.exists() {
            std::fs::copy(worker_log, path.with_extension("log"))?;
        }
        Ok(path)
    }

    /// Lets go of the values held for one batch.
    fn release(&self, keys: &[String]) {
        let mut fresh = self.fresh.lock().unwrap();
        for key in keys {
            fresh.remove(key);
        }
    }

    fn keep_failed(&self, deck: &str, log: &str, label: &str) -> Result<PathBuf> {
        let folder = self.build.join("failed");
        std::fs::create_dir_all(&folder)?;
        let name: String = label.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect();
        let path = folder.join(format!("{name}_{}.sp", &deck_key(deck)[..8]));
        std::fs::write(&path, deck)?;
        std::fs::write(path.with_extension("out"), log)?;
        Ok(path)
    }

    /// Runs a job, writing it again with a longer window while the output has not settled.
    pub fn run_job(&self, job: &Job) -> Result<Measures> {
        let mut last = String::new();
        for (attempt, deck) in job.attempts.iter().enumerate() {
            let last_attempt = attempt + 1 == job.attempts.len();
            let measures = match self.run_deck(deck, &job.label) {
                Ok(measures) => measures,
                Err(err) if !last_attempt && err.downcast_ref::<Unset>().is_some() => {
                    last = format!("attempt {}: {err:#}", attempt + 1);
                    continue;
                }
                Err(err) => return Err(err),
            };
            let unsettled = unsettled(job, &measures);
            if unsettled.is_empty() {
                return Ok(measures);
            }
            last = format!("attempt {}: {}", attempt + 1, unsettled.join(", "));
        }
        let kept = self.keep_failed(job.attempts.last().context("job has no deck")?, &last, &job.label)?;
        bail!("{}: output did not settle within 2% of its rail after {} attempts ({last}), deck kept as {}", job.label, job.attempts.len(), kept.display())
    }

    /// Runs two jobs attempt by attempt, so that both results come from decks of the same attempt.
    ///
    /// A pair differs only in what its two jobs differ in (such as the `.temp` line), so a
    /// longer window that one of them needs is given to both.
    pub fn run_pair(&self, first: &Job, second: &Job) -> Result<(Measures, Measures)> {
        if first.attempts.is_empty() {
            bail!("{} has no deck to run", first.label);
        }
        if first.attempts.len() != second.attempts.len() {
            bail!("{} and {} have {} and {} attempts, so they cannot run as a pair", first.label, second.label, first.attempts.len(), second.attempts.len());
        }
        let mut last = String::new();
        let mut open_jobs: Vec<&Job> = Vec::new();
        for attempt in 0..first.attempts.len() {
            let last_attempt = attempt + 1 == first.attempts.len();
            let mut results = Vec::new();
            for job in [first, second] {
                match self.run_deck(&job.attempts[attempt], &job.label) {
                    Ok(measures) => results.push(measures),
                    Err(err) if !last_attempt && err.downcast_ref::<Unset>().is_some() => last = format!("attempt {}: {err:#}", attempt + 1),
                    Err(err) => return Err(err),
                }
            }
            if results.len() < 2 {
                continue;
            }
            let mut open = Vec::new();
            open_jobs.clear();
            for (job, measures) in [first, second].into_iter().zip(&results) {
                let found = unsettled(job, measures);
                if !found.is_empty() {
                    open_jobs.push(job);
                    open.extend(found);
                }
            }
            if open.is_empty() {
                let second_result = results.pop().unwrap();
                return Ok((results.pop().unwrap(), second_result));
            }
            last = format!("attempt {}: {}", attempt + 1, open.join(", "));
        }

        // Keep the last deck of each job that did not settle
        let mut kept = Vec::new();
        for job in open_jobs {
            kept.push(self.keep_failed(job.attempts.last().context("job has no deck")?, &last, &job.label)?.display().to_string());
        }
        bail!("{} paired with {}: outputs did not settle within 2% of their rails after {} attempts ({last}), deck kept as {}", first.label, second.label, first.attempts.len(), kept.join(" and "))
    }

    /// Runs every pair in parallel, failing on the first failed pair and naming every failure.
    pub fn run_pairs_ok(&self, stage: &str, pairs: &[(Job, Job)]) -> Result<Vec<(Measures, Measures)>> {
        let members: Vec<&Job> = pairs.iter().flat_map(|(first, second)| [first, second]).collect();
        let held = self.run_groups(stage, &members, &|line| eprintln!("{line}"));
        let total = pairs.len();
        let done = AtomicUsize::new(0);
        let step = (total / 10).max(1);
        let results: Vec<Result<(Measures, Measures)>> = self.threads.install(|| {
            pairs
                .par_iter()
                .map(|(first, second)| {
                    let result = self.run_pair(first, second);
                    if result.is_err() {
                        self.failures.fetch_add(1, Ordering::Relaxed);
                    }
                    let count = done.fetch_add(1, Ordering::Relaxed) + 1;
                    if count == total || count % step == 0 {
                        eprintln!("{stage}: {count}/{total} pairs done");
                    }
                    result
                })
                .collect()
        });
        self.release(&held);
        all_ok(stage, "pairs", results)
    }

    /// Runs every job in parallel and prints progress.
    pub fn run_all(&self, stage: &str, jobs: &[Job]) -> Vec<Result<Measures>> {
        self.run_all_reporting(stage, jobs, &|line| eprintln!("{line}"))
    }

    /// Runs every job in parallel and hands each progress line to report.
    fn run_all_reporting(&self, stage: &str, jobs: &[Job], report: &(dyn Fn(String) + Sync)) -> Vec<Result<Measures>> {
        let held = self.run_groups(stage, &jobs.iter().collect::<Vec<_>>(), report);
        let total = jobs.len();
        let done = AtomicUsize::new(0);
        let failed = AtomicUsize::new(0);
        let hits_before = self.hits.load(Ordering::Relaxed);
        let step = (total / 10).max(1);
        let printed = Mutex::new(0usize);
        let results = self.threads.install(|| {
            jobs.par_iter()
                .map(|job| {
                    let result = self.run_job(job);
                    if result.is_err() {
                        failed.fetch_add(1, Ordering::Relaxed);
                        self.failures.fetch_add(1, Ordering::Relaxed);
                    }
                    let count = done.fetch_add(1, Ordering::Relaxed) + 1;
                    let mut last = printed.lock().unwrap();
                    if count == total || count >= *last + step {
                        *last = count;
                        report(format!(
                            "{stage}: {count}/{total} done, {} cached, {} failed",
                            self.hits.load(Ordering::Relaxed) - hits_before,
                            failed.load(Ordering::Relaxed)
                        ));
                    }
                    result
                })
                .collect()
        });
        self.release(&held);
        results
    }

    /// Runs every job and fails on the first failed run, naming every failure.
    pub fn run_all_ok(&self, stage: &str, jobs: &[Job]) -> Result<Vec<Measures>> {
        all_ok(stage, "runs", self.run_all(stage, jobs))
    }
}

/// Whether a count of done items is due for a progress line, about every tenth of the total and at the last.
fn tenth(count: usize, total: usize) -> bool {
    count == total || count.is_multiple_of((total / 10).max(1))
}

/// Every result of a batch, or one error that names each failure.
fn all_ok<T>(stage: &str, noun: &str, results: Vec<Result<T>>) -> Result<Vec<T>> {
    let errors: Vec<String> = results.iter().filter_map(|r| r.as_ref().err().map(|e| format!("{e:#}"))).collect();
    if !errors.is_empty() {
        bail!("{stage}: {} of {} {noun} failed:\n  {}", errors.len(), results.len(), errors.join("\n  "));
    }
    Ok(results.into_iter().map(|r| r.unwrap()).collect())
}

/// Settle measurements of a run that lie too far from their rails.
fn unsettled(job: &Job, measures: &Measures) -> Vec<String> {
    job.settle
        .iter()
        .filter_map(|s| {
            let value = measures.get(&s.name.to_ascii_lowercase()).copied().unwrap_or(f64::NAN);
            (!((value - s.target).abs() <= s.tolerance)).then(|| format!("{} = {:.4} V in {}", s.name, value, job.label))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn log_values_are_read() {
        let log = "delay_first         =  1.421882e-10 targ=  1.297188e-09 trig=  1.155000e-09\nsettle_second = 1.2\n";
        let measures = parse_log(log, &names(&["delay_first", "settle_second"])).unwrap();
        assert_eq!(measures["delay_first"], 1.421882e-10);
        assert_eq!(measures["settle_second"], 1.2);
    }

    #[test]
    fn unset_measurement_fails() {
        let log = "delay_first = failed\n";
        assert!(parse_log(log, &names(&["delay_first"])).is_err());
    }

    #[test]
    fn failed_measure_is_unset() {
        let log = "Error: measure  delay_first  trig(TARG) : out of interval\ndelay_first = failed\n";
        let err = parse_log(log, &names(&["delay_first"])).unwrap_err();
        assert!(err.downcast_ref::<Unset>().is_some());
    }

    #[test]
    fn missing_measurement_fails() {
        let log = "delay_first = 1e-10\n";
        assert!(parse_log(log, &names(&["delay_first", "delay_second"])).is_err());
    }

    #[test]
    fn garbled_log_fails() {
        assert!(parse_log("delay_first = 1.2.3e-10x\n", &names(&["delay_first"])).is_err());
        assert!(parse_log("Error: no such vector v(y)\ndelay_first = 1e-10\n", &names(&["delay_first"])).is_err());
        assert!(parse_log("", &names(&["delay_first"])).is_err());
    }

    /// Pool on an empty folder whose cache holds each deck with its measures.
    fn cached_pool(entries: &[(&str, &[(&str, f64)])]) -> (tempfile::TempDir, Pool) {
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(build.path(), Path::new("unused.spiceinit"), 1, true).unwrap();
        for (deck, values) in entries {
            let measures: Measures = values.iter().map(|(name, value)| (name.to_string(), *value)).collect();
            pool.store(deck, &measures).unwrap();
        }
        (build, pool)
    }

    fn settle_first(target: f64) -> Vec<Settle> {
        vec![Settle { name: "settle_first".into(), target, tolerance: 0.02 * 1.2 }]
    }

    /// A cold and a hot job of two attempts each, settling to 0 V within 24 mV.
    fn pair(tag: &str) -> (Job, Job) {
        let job = |side: &str| Job { label: format!("{tag} {side}"), attempts: vec![format!("{tag} {side} 1\n"), format!("{tag} {side} 2\n")], settle: settle_first(0.0), group: false };
        (job("cold"), job("hot"))
    }

    #[test]
    fn a_pair_retries_both_when_only_the_second_is_open() {
        // Attempt 1: cold settles at 1 mV, hot sits at 300 mV; attempt 2: both settle, with delays 2 and 3
        let (cold, hot) = pair("p");
        let (_build, pool) = cached_pool(&[
            (&cold.attempts[0], &[("settle_first", 0.001), ("delay_first", 1.0)]),
            (&hot.attempts[0], &[("settle_first", 0.3), ("delay_first", 1.0)]),
            (&cold.attempts[1], &[("settle_first", 0.001), ("delay_first", 2.0)]),
            (&hot.attempts[1], &[("settle_first", 0.001), ("delay_first", 3.0)]),
        ]);
        let (c, h) = pool.run_pair(&cold, &hot).unwrap();
        assert_eq!((c["delay_first"], h["delay_first"]), (2.0, 3.0));

        // In the other order the first job is the open one, with the same result
        let (c, h) = pool.run_pair(&hot, &cold).unwrap();
        assert_eq!((c["delay_first"], h["delay_first"]), (3.0, 2.0));
    }

    #[test]
    fn an_open_pair_keeps_the_deck_that_did_not_settle() {
        // The hot job stays at 300 mV on both attempts, so its own last deck is kept
        let (cold, hot) = pair("k");
        let (build, pool) = cached_pool(&[
            (&cold.attempts[0], &[("settle_first", 0.001)]),
            (&hot.attempts[0], &[("settle_first", 0.3)]),
            (&cold.attempts[1], &[("settle_first", 0.001)]),
            (&hot.attempts[1], &[("settle_first", 0.3)]),
        ]);
        let message = pool.run_pair(&cold, &hot).unwrap_err().to_string();
        assert!(message.contains("k_hot_") && !message.contains("k_cold_"), "{message}");
        let kept: Vec<String> = std::fs::read_dir(build.path().join("failed")).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
        assert!(kept.iter().any(|name| name.starts_with("k_hot_") && name.ends_with(".sp")), "{kept:?}");
    }

    #[test]
    fn group_progress_comes_every_tenth_and_at_the_last() {
        // 21 groups give a step of 2, so lines at 2, 4 ... 20 and 21
        let due: Vec<usize> = (1..=21).filter(|count| tenth(*count, 21)).collect();
        assert_eq!(due, [2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 21]);
        let due: Vec<usize> = (1..=3).filter(|count| tenth(*count, 3)).collect();
        assert_eq!(due, [1, 2, 3]);
    }

    #[test]
    fn fewer_pairs_than_ten_report_progress() {
        // Two pairs give a progress step of one, never zero
        let (a, b) = (pair("a"), pair("b"));
        let values: &[(&str, f64)] = &[("settle_first", 0.001), ("delay_first", 1.0)];
        let (_build, pool) = cached_pool(&[(&a.0.attempts[0], values), (&a.1.attempts[0], values), (&b.0.attempts[0], values), (&b.1.attempts[0], values)]);
        assert_eq!(pool.run_pairs_ok("two pairs", &[a, b]).unwrap().len(), 2);
    }

    #[test]
    fn one_failed_pair_fails_the_batch() {
        let empty = Job { label: "empty".into(), attempts: Vec::new(), settle: Vec::new(), group: false };
        let (cold, hot) = pair("g");
        let values: &[(&str, f64)] = &[("settle_first", 0.001)];
        let (_build, pool) = cached_pool(&[(&cold.attempts[0], values), (&hot.attempts[0], values)]);
        let message = pool.run_pairs_ok("one bad pair", &[(cold, hot), (empty.clone(), empty)]).unwrap_err().to_string();
        assert!(message.contains("1 of 2 pairs failed") && message.contains("empty has no deck"), "{message}");
    }

    #[test]
    fn settling_limit_at_each_rail() {
        // 2% of 1.2 V is 24 mV on either side of the rail
        let cases = [(0.0, 0.0235, true), (0.0, 0.0245, false), (0.0, -0.0245, false), (1.2, 1.1765, true), (1.2, 1.1755, false), (1.2, 1.2245, false)];
        for (target, value, settled) in cases {
            let deck = format!("settle at {value} V\n");
            let (_build, pool) = cached_pool(&[(&deck, &[("settle_first", value)])]);
            let job = Job { label: format!("rail {target} V"), attempts: vec![deck.clone()], settle: settle_first(target), group: false };
            let result = pool.run_job(&job);
            println!("rail {target} V, settle_first {value} V: {:?}", result.as_ref().map_err(|e| e.to_string()));
            assert_eq!(result.is_ok(), settled, "rail {target} V, settle_first {value} V");
        }
    }

    #[test]
    fn unsettled_attempt_is_run_again() {
        let (first, second) = ("attempt 1\n", "attempt 2\n");
        let (_build, pool) = cached_pool(&[(first, &[("settle_first", 0.3), ("delay_first", 1.0)]), (second, &[("settle_first", 0.001), ("delay_first", 2.0)])]);

        // Take the second attempt's values
        let job = Job { label: "retried".into(), attempts: vec![first.into(), second.into()], settle: settle_first(0.0), group: false };
        assert_eq!(pool.run_job(&job).unwrap()["delay_first"], 2.0);

        // Fail when the last attempt is still unsettled
        let job = Job { label: "unsettled".into(), attempts: vec![first.into(), first.into()], settle: settle_first(0.0), group: false };
        let message = pool.run_job(&job).unwrap_err().to_string();
        assert!(message.contains("attempt 2: settle_first = 0.3000 V"), "{message}");
    }

    #[test]
    fn progress_counts_every_job() {
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(build.path(), Path::new("unused.spiceinit"), 1, false).unwrap();
        let jobs: Vec<Job> = (0..25).map(|i| Job { label: format!("empty {i}"), attempts: Vec::new(), settle: Vec::new(), group: false }).collect();
        let lines = Mutex::new(Vec::new());
        let results = pool.run_all_reporting("check", &jobs, &|line| lines.lock().unwrap().push(line));
        assert!(results.iter().all(|r| r.is_err()));

        // Report every 25 / 10 = 2 jobs and at the last, so at 2, 4 ... 24 and 25
        let lines = lines.into_inner().unwrap();
        println!("{lines:#?}");
        assert_eq!(lines.len(), 13);
        assert_eq!(lines[0], "check: 2/25 done, 0 cached, 2 failed");
        assert_eq!(lines[12], "check: 25/25 done, 0 cached, 25 failed");
    }

    #[test]
    fn measure_names_come_from_the_deck() {
        let deck = "title\n.meas tran Delay_First trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n.tran 1p 1n\n";
        assert_eq!(measure_names(deck), ["delay_first"]);
    }
}
