// Inversion stage

use crate::crossing::{COLD, Check, Found, HOT, Next, SPAN, STEP, Sample, Search, crossings, slope_at, smallest_end, supply, sweep_supplies};
use crate::deck::{Decks, Point, StepRule, Stimulus, arc_entry, number};
use crate::flow::{Brackets, DELAY_KINDS, ROLES, extrapolated, outside_span};
use crate::model::{Model, deim_rows, rebuild, requests_of, select, stimulus_rows};
use crate::pool::{Job, Measures, deck_key};
use crate::run::{Run, simulate};
use crate::scaling::{BASE_TEMP, BASE_VDD, CornerCount, KFactors, ReferenceEntry, ReferenceRuns, Spread, TEMP_POINTS, VOLT_POINTS, corner_counts, fit, kind_errors, resolve, scale_entry, scale_entry_from, temp_spread};
use crate::stages::cells::CellInfo;
use crate::stages::paths::{PointPaths, TimedCircuit};
use crate::table::{Entry, KINDS};
use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Supply step of the direct sweep that seeds a path's search, in V.
pub const PATH_STEP: f64 = 0.15;

/// Estimated crossings of one table entry from the DEIM sweep.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct EntrySweep {
    pub row: usize,
    pub slew: f64,
    pub load: f64,
    pub crossings: Vec<f64>,
    pub low: Sample,
    pub high: Sample,
}

/// Crossings of every entry of one delay table.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct TableSweep {
    pub stimulus: usize,
    pub kind: usize,
    pub name: String,
    pub cell: String,
    pub entries: Vec<EntrySweep>,
}

impl TableSweep {
    pub fn count(&self, crossings: usize) -> usize {
        self.entries.iter().filter(|e| e.crossings.len() == crossings).count()
    }

    pub fn several(&self) -> impl Iterator<Item = &EntrySweep> {
        self.entries.iter().filter(|e| e.crossings.len() >= 2)
    }

    /// Entry with the lowest or highest single estimated crossing, the first of equals.
    pub fn extreme(&self, highest: bool) -> Option<&EntrySweep> {
        let single = self.entries.iter().filter(|e| e.crossings.len() == 1);
        single.fold(None, |best: Option<&EntrySweep>, e| match best {
            Some(b) if (highest && e.crossings[0] <= b.crossings[0]) || (!highest && e.crossings[0] >= b.crossings[0]) => Some(b),
            _ => Some(e),
        })
    }
}

/// A table entry with its direct brackets, one for each distinct crossing that its searches found.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct EntryBracket {
    pub table: String,
    pub role: String,
    pub slew: f64,
    pub load: f64,
    pub estimates: Vec<f64>,
    pub starts: Vec<f64>,
    pub found: Vec<Found>,
    pub pairs: usize,
}

/// A timed path with its coarse direct sweep and direct brackets.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PathBracket {
    pub path: String,
    pub sweep: Vec<Sample>,
    pub estimates: Vec<f64>,
    pub found: Vec<Found>,
    pub pairs: usize,
}

/// Error of a set of values against the direct tables at one point, in units of the bound.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointError {
    pub point: String,
    pub temp: f64,
    pub kind: String,
    pub linear_worst: f64,
    pub linear_median: f64,
    pub ebcor_worst: f64,
    pub ebcor_median: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Baseline {
    pub factors: KFactors,
    pub references: usize,
    pub temp_spread: Vec<Spread>,
    pub errors: Vec<PointError>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Inversion {
    pub run: String,
    pub supplies: Vec<f64>,
    pub sweep_decks: usize,
    pub tables: Vec<TableSweep>,
    pub brackets: Vec<EntryBracket>,
    pub paths: Vec<PathBracket>,
    pub path_points: Vec<String>,
    pub corners: Vec<CornerCount>,
    pub baseline: Baseline,
    pub notes: Vec<String>,
}

fn point(run: &Run, vdd: f64, temp: f64) -> Point {
    Point { process: run.flow.process.clone(), vdd: supply(vdd), temp }
}

/// Whether a temperature lies outside the flow's training temperatures, where DEIM extrapolates its basis.
pub fn outside_training(run: &Run, temp: f64) -> bool {
    outside_span(&run.flow.training.temp, temp)
}

/// Flags of a temperature for the terminal, in full sentences.
pub fn flags(run: &Run, temp: f64) -> Vec<String> {
    let mut out = Vec::new();
    if extrapolated(temp) {
        out.push(format!("{} C is outside -40 C to 125 C (model extrapolation)", number(temp)));
    }
    if outside_training(run, temp) {
        let t = &run.flow.training.temp;
        out.push(format!("{} C is outside the training temperatures {} C to {} C (basis extrapolation of the DEIM values)", number(temp), number(t[0]), number(t[t.len() - 1])));
    }
    out
}

/// Flag column of a report row that uses these temperatures.
pub fn row_flag(run: &Run, temps: &[f64]) -> String {
    let mut words = Vec::new();
    for temp in temps {
        if extrapolated(*temp) {
            words.push(format!("model extrapolation at {} C", number(*temp)));
        }
        if outside_training(run, *temp) {
            words.push(format!("basis extrapolation at {} C", number(*temp)));
        }
    }
    if words.is_empty() { "no".to_string() } else { words.join("; ") }
}

/// DEIM entries at several points from one batch of runs at the DEIM rows.
pub fn deim_entries(run: &Run, model: &Model, stage: &str, points: &[Point]) -> Result<Vec<Vec<Entry>>> {
    let rows = deim_rows(model);
    let picked: Vec<_> = rows.iter().map(|r| model.rows[*r].clone()).collect();
    let requests = requests_of(&picked, &model.stimuli, &model.grids);
    let mut jobs = Vec::new();
    for p in points {
        for (stimulus, slew, load) in &requests {
            jobs.push(run.decks.arc_job_with(stimulus, p, *slew, *load, model.step)?);
        }
    }
    let results = run.pool.run_all_ok(stage, &jobs)?;
    let mut out = Vec::new();
    for (chunk, _) in results.chunks(requests.len()).zip(points) {
        let mut measured = BTreeMap::new();
        for ((row, (stimulus, _, _)), measures) in rows.iter().zip(&requests).zip(chunk) {
            measured.insert(*row, arc_entry(stimulus, measures)?);
        }
        out.push(rebuild(model, &measured)?);
    }
    Ok(out)
}

/// Crossings of every entry of every delay table from the DEIM sweep.
pub fn table_sweeps(model: &Model, supplies: &[f64], cold: &[Vec<Entry>], hot: &[Vec<Entry>]) -> Result<Vec<TableSweep>> {
    ensure!(cold.len() == supplies.len() && hot.len() == supplies.len(), "the sweep holds {} cold and {} hot points for {} supplies", cold.len(), hot.len(), supplies.len());
    let mut tables = Vec::new();
    for (s, stimulus) in model.stimuli.iter().enumerate() {
        let grid = &model.grids[s];
        for kind in 0..DELAY_KINDS.len() {
            let mut entries = Vec::new();
            for row in stimulus_rows(model, s) {
                let samples = entry_samples(supplies, cold, hot, row, kind);
                let found = crossings(&samples).with_context(|| format!("sweep of {} {} at row {row}", stimulus.label(), KINDS[kind]))?;
                let r = &model.rows[row];
                entries.push(EntrySweep { row, slew: grid.slews[r.slew], load: grid.loads[r.load], crossings: found, low: samples[0], high: samples[samples.len() - 1] });
            }
            tables.push(TableSweep { stimulus: s, kind, name: format!("{} {}", stimulus.label(), KINDS[kind]), cell: stimulus.cell.clone(), entries });
        }
    }
    Ok(tables)
}

/// Samples of one entry over the sweep.
fn entry_samples(supplies: &[f64], cold: &[Vec<Entry>], hot: &[Vec<Entry>], row: usize, kind: usize) -> Vec<Sample> {
    supplies.iter().enumerate().map(|(i, vdd)| Sample { vdd: *vdd, difference: hot[i][row].get(kind) - cold[i][row].get(kind) }).collect()
}

/// Row of the middle of the kit grid, which every refined grid keeps.
pub fn middle_row(model: &Model, stimulus: usize, kit: &crate::table::Grid) -> Result<usize> {
    let (slew, load) = (kit.slews[kit.slews.len() / 2], kit.loads[kit.loads.len() / 2]);
    let grid = &model.grids[stimulus];
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-12 * a.abs().max(1.0);
    stimulus_rows(model, stimulus)
        .into_iter()
        .find(|r| same(grid.slews[model.rows[*r].slew], slew) && same(grid.loads[model.rows[*r].load], load))
        .with_context(|| format!("the kit grid's middle entry (slew {slew}, load {load}) is not in the grid of {}", model.stimuli[stimulus].label()))
}

/// Searches from every estimate of an entry, or from the sweep's end where the difference is smallest.
pub fn entry_searches(samples: &[Sample], estimates: &[f64]) -> Result<Vec<Search>> {
    if estimates.is_empty() {
        let end = smallest_end(samples)?;
        return Ok(vec![Search::new(end.vdd, slope_at(samples, end.vdd), SPAN)?]);
    }
    estimates.iter().map(|e| Search::new(*e, slope_at(samples, *e), SPAN)).collect()
}

/// Results of several searches with one crossing kept once: brackets that overlap are merged.
pub fn distinct(found: &[Found]) -> Vec<Found> {
    let mut out: Vec<Found> = Vec::new();
    for f in found {
        let overlaps = |other: &Found| match (f, other) {
            (Found::Bracket { low, high }, Found::Bracket { low: l, high: h }) => low.vdd <= h.vdd && l.vdd <= high.vdd,
            (Found::None { .. }, Found::None { .. }) => true,
            _ => false,
        };
        if !out.iter().any(overlaps) {
            out.push(f.clone());
        }
    }
    out
}

/// Runs searches in rounds, one paired run for every search that needs one, all of a round in parallel.
fn drive<K>(run: &Run, stage: &str, searches: &mut [(K, Search)], pair_of: impl Fn(&K, f64) -> Result<(Job, Job)>, difference: impl Fn(&K, &Measures, &Measures) -> Result<f64>) -> Result<()> {
    for round in 1.. {
        let mut pairs: Vec<(Job, Job)> = Vec::new();
        let mut index: BTreeMap<String, usize> = BTreeMap::new();
        let mut wanted = Vec::new();
        for (n, (key, search)) in searches.iter().enumerate() {
            if let Next::Run(vdd) = search.next() {
                let pair = pair_of(key, vdd)?;
                let slot = *index.entry(deck_key(&pair.0.attempts[0])).or_insert_with(|| {
                    pairs.push(pair);
                    pairs.len() - 1
                });
                wanted.push((n, vdd, slot));
            }
        }
        if wanted.is_empty() {
            return Ok(());
        }
        let results = run.pool.run_pairs_ok(&format!("{stage} round {round}"), &pairs)?;
        for (n, vdd, slot) in wanted {
            let (cold, hot) = &results[slot];
            let (key, search) = &mut searches[n];
            let value = difference(key, cold, hot)?;
            search.take(vdd, value)?;
        }
    }
    unreachable!()
}

/// Text of a search result, with differences in ps.
pub fn found_text(found: &Found) -> String {
    let ps = |s: &Sample| format!("{:+.2} ps", s.difference * 1e3);
    match found {
        Found::Bracket { low, high } if low.vdd == high.vdd => format!("{} V (zero, {})", number(low.vdd), ps(low)),
        Found::Bracket { low, high } => format!("{} V to {} V ({} to {})", number(low.vdd), number(high.vdd), ps(low), ps(high)),
        Found::None { low, high } => format!("none from {} V to {} V ({} to {})", number(low.vdd), number(high.vdd), ps(low), ps(high)),
    }
}

/// Offset of an estimate from the middle of a direct bracket, in mV.
pub fn offset_mv(estimate: f64, found: &Found) -> Option<f64> {
    match found {
        Found::Bracket { low, high } => Some((estimate - (low.vdd + high.vdd) / 2.0) * 1e3),
        Found::None { .. } => None,
    }
}

/// Tables and roles that get direct brackets.
fn chosen(run: &Run, model: &Model) -> Result<Vec<(usize, usize, String)>> {
    let mut out = Vec::new();
    match &run.flow.inversion.brackets {
        Brackets::Every(_) => {
            for s in 0..model.stimuli.len() {
                for kind in 0..DELAY_KINDS.len() {
                    for role in ROLES {
                        out.push((s, kind, role.to_string()));
                    }
                }
            }
        }
        Brackets::Listed(choices) => {
            for c in choices {
                let s = model
                    .stimuli
                    .iter()
                    .position(|st| st.cell == c.cell && st.related == c.pin && st.state() == c.state)
                    .with_context(|| format!("bracket names {} pin {} under side state {}, which is no stimulus of the flow", c.cell, c.pin, c.state))?;
                let kind = DELAY_KINDS.iter().position(|k| *k == c.kind).with_context(|| format!("{} is no delay table", c.kind))?;
                out.push((s, kind, c.entry.clone()));
            }
        }
    }
    Ok(out)
}

/// Two arc decks of one entry at one supply that differ only in their `.temp` line, cold first.
pub fn entry_pair(decks: &Decks, process: &str, stimulus: &Stimulus, slew: f64, load: f64, vdd: f64, step: StepRule) -> Result<(Job, Job)> {
    let at = |temp: f64| Point { process: process.to_string(), vdd: supply(vdd), temp };
    Ok((decks.arc_job_with(stimulus, &at(COLD), slew, load, step)?, decks.arc_job_with(stimulus, &at(HOT), slew, load, step)?))
}

/// Hot minus cold value of one kind from the measurements of a pair, in ns.
pub fn entry_difference(stimulus: &Stimulus, kind: usize, cold: &Measures, hot: &Measures) -> Result<f64> {
    Ok(arc_entry(stimulus, hot)?.get(kind) - arc_entry(stimulus, cold)?.get(kind))
}

/// Direct brackets of the chosen entries.
fn entry_brackets(run: &Run, model: &Model, infos: &[CellInfo], tables: &[TableSweep], supplies: &[f64], cold: &[Vec<Entry>], hot: &[Vec<Entry>]) -> Result<Vec<EntryBracket>> {
    let mut brackets = Vec::new();
    let mut searches: Vec<((usize, usize), Search)> = Vec::new();
    let mut owners: Vec<Vec<usize>> = Vec::new();
    for (s, kind, role) in chosen(run, model)? {
        let table = tables.iter().find(|t| t.stimulus == s && t.kind == kind).context("a chosen table has no sweep")?;
        let entry = match role.as_str() {
            "middle" => {
                let info = infos.iter().find(|i| i.name == model.stimuli[s].cell).context("a stimulus has no cell analysis")?;
                let row = middle_row(model, s, &info.kit_grid)?;
                table.entries.iter().find(|e| e.row == row)
            }
            "lowest" => table.extreme(false),
            _ => table.extreme(true),
        };
        let Some(entry) = entry else {
            brackets.push(EntryBracket { table: table.name.clone(), role, slew: f64::NAN, load: f64::NAN, estimates: Vec::new(), starts: Vec::new(), found: Vec::new(), pairs: 0 });
            owners.push(Vec::new());
            continue;
        };
        let samples = entry_samples(supplies, cold, hot, entry.row, kind);
        let mut mine = Vec::new();
        let mut starts = Vec::new();
        for search in entry_searches(&samples, &entry.crossings)? {
            starts.push(search.start);
            mine.push(searches.len());
            searches.push(((entry.row, kind), search));
        }
        brackets.push(EntryBracket { table: table.name.clone(), role, slew: entry.slew, load: entry.load, estimates: entry.crossings.clone(), starts, found: Vec::new(), pairs: 0 });
        owners.push(mine);
    }

    let requests = requests_of(&model.rows, &model.stimuli, &model.grids);
    let pair_of = |(row, _): &(usize, usize), vdd: f64| {
        let (stimulus, slew, load) = &requests[*row];
        entry_pair(&run.decks, &run.flow.process, stimulus, *slew, *load, vdd, model.step)
    };
    let difference = |(row, kind): &(usize, usize), cold: &Measures, hot: &Measures| entry_difference(&requests[*row].0, *kind, cold, hot);
    drive(run, "inversion brackets", &mut searches, pair_of, difference)?;

    for (bracket, mine) in brackets.iter_mut().zip(&owners) {
        let found: Vec<Found> = mine.iter().map(|n| final_result(&searches[*n].1)).collect::<Result<_>>()?;
        bracket.pairs = mine.iter().map(|n| searches[*n].1.samples.len()).sum();
        bracket.found = distinct(&found);
        for f in &bracket.found {
            eprintln!("inversion: {} {} entry (slew {}, load {}): {} [{}]", bracket.table, bracket.role, number(bracket.slew), number(bracket.load), found_text(f), row_flag(run, &[COLD, HOT]));
        }
    }
    Ok(brackets)
}

fn final_result(search: &Search) -> Result<Found> {
    match search.next() {
        Next::Done(found) => Ok(found),
        Next::Run(vdd) => bail!("a search stopped while it still needed {vdd} V"),
    }
}

/// Hot-minus-cold sweep in ns of one edge of circuit c, from the pairs of every circuit in
/// circuit order, each over every supply.
pub fn path_sweep(swept: &[(Measures, Measures)], c: usize, supplies: &[f64], measure: &str) -> Result<Vec<Sample>> {
    let delay = |m: &Measures| -> Result<f64> { Ok(m.get(measure).copied().with_context(|| format!("path measurement {measure} is missing"))? * 1e9) };
    let mut sweep = Vec::new();
    for (i, vdd) in supplies.iter().enumerate() {
        let (cold, hot) = swept.get(c * supplies.len() + i).with_context(|| format!("no swept pair of path {c} at {vdd} V"))?;
        sweep.push(Sample { vdd: *vdd, difference: delay(hot)? - delay(cold)? });
    }
    Ok(sweep)
}

/// Timed circuits of every paths point, each once, with the largest expected delay and smallest slew over its points.
pub fn distinct_circuits(results: &[PointPaths]) -> Vec<TimedCircuit> {
    let mut out: Vec<TimedCircuit> = Vec::new();
    for timed in results.iter().flat_map(|r| &r.circuits) {
        match out.iter_mut().find(|c| c.circuit == timed.circuit) {
            Some(seen) => {
                seen.expected = seen.expected.max(timed.expected);
                seen.fastest = seen.fastest.min(timed.fastest);
                for edge in &timed.edges {
                    if !seen.edges.iter().any(|(measure, _)| *measure == edge.0) {
                        seen.edges.push(edge.clone());
                    }
                }
            }
            None => out.push(timed.clone()),
        }
    }
    out
}

/// Direct brackets of every timed path, each seeded by a direct sweep in 150 mV steps.
fn path_brackets(run: &Run, model: &Model, results: &[PointPaths]) -> Result<Vec<PathBracket>> {
    let circuits = distinct_circuits(results);
    ensure!(!circuits.is_empty(), "the paths stage recorded no path circuits, so no path can be bracketed");
    let slew = run.flow.paths.slew;
    let pair_of = |c: &usize, vdd: f64| -> Result<(Job, Job)> {
        let t = &circuits[*c];
        Ok((run.decks.path_job(&t.circuit, &point(run, vdd, COLD), slew, t.expected, t.fastest, model.step)?, run.decks.path_job(&t.circuit, &point(run, vdd, HOT), slew, t.expected, t.fastest, model.step)?))
    };

    // Sweep every circuit
    let supplies = sweep_supplies(SPAN.0, SPAN.1, PATH_STEP)?;
    let mut pairs = Vec::new();
    for c in 0..circuits.len() {
        for vdd in &supplies {
            pairs.push(pair_of(&c, *vdd)?);
        }
    }
    let swept = run.pool.run_pairs_ok("inversion path sweep", &pairs)?;
    let delay = |m: &Measures, measure: &str| -> Result<f64> { Ok(m.get(measure).copied().with_context(|| format!("path measurement {measure} is missing"))? * 1e9) };

    // Search from every crossing of every edge
    let mut out = Vec::new();
    let mut searches: Vec<((usize, String), Search)> = Vec::new();
    let mut owners = Vec::new();
    for (c, timed) in circuits.iter().enumerate() {
        for (measure, name) in &timed.edges {
            let sweep = path_sweep(&swept, c, &supplies, measure)?;
            let estimates = crossings(&sweep).with_context(|| format!("sweep of {name}"))?;
            let mut mine = Vec::new();
            for estimate in &estimates {
                let mut search = Search::new(*estimate, slope_at(&sweep, *estimate), SPAN)?;
                for s in &sweep {
                    search.take(s.vdd, s.difference)?;
                }
                mine.push(searches.len());
                searches.push(((c, measure.clone()), search));
            }
            let found = if estimates.is_empty() { vec![Found::None { low: sweep[0], high: sweep[sweep.len() - 1] }] } else { Vec::new() };
            out.push(PathBracket { path: name.clone(), sweep, estimates, found, pairs: supplies.len() });
            owners.push(mine);
        }
    }
    let difference = |(_, measure): &(usize, String), cold: &Measures, hot: &Measures| -> Result<f64> { Ok(delay(hot, measure)? - delay(cold, measure)?) };
    drive(run, "inversion path brackets", &mut searches, |(c, _), vdd| pair_of(c, vdd), difference)?;
    for (bracket, mine) in out.iter_mut().zip(&owners) {
        if mine.is_empty() {
            continue;
        }
        let found: Vec<Found> = mine.iter().map(|n| final_result(&searches[*n].1)).collect::<Result<_>>()?;
        bracket.pairs += mine.iter().map(|n| searches[*n].1.samples.len() - bracket.sweep.len()).sum::<usize>();
        bracket.found = distinct(&found);
    }
    for b in &out {
        for f in &b.found {
            eprintln!("inversion: path {}: {} [{}]", b.path, found_text(f), row_flag(run, &[COLD, HOT]));
        }
    }
    Ok(out)
}

/// The inversion stage: DEIM sweep, direct brackets, worst corners and the linear-scaling baseline.
/// The sweep and the brackets use the flow's own basis (the first model) and the paths of its own process.
pub fn inversion(run: &Run, models: &[Model], infos: &[CellInfo], paths: Option<&[PointPaths]>) -> Result<Inversion> {
    let model = models.first().context("the inversion stage was given no basis")?;
    ensure!(model.process == run.flow.process, "the first basis serves {}, not the flow's own process {}", model.process, run.flow.process);
    let settings = &run.flow.inversion;
    let mut notes = Vec::new();
    for temp in [COLD, HOT] {
        for flag in flags(run, temp) {
            eprintln!("warning: inversion stage: {flag}");
            notes.push(flag);
        }
    }

    // DEIM sweep within the training supplies
    let training = &run.flow.training.vdd;
    let (low, high) = (SPAN.0.max(training[0]), SPAN.1.min(training[training.len() - 1]));
    ensure!(low < high, "the training supplies {} V to {} V do not overlap the inversion span", training[0], training[training.len() - 1]);
    let supplies = sweep_supplies(low, high, STEP)?;
    let points: Vec<Point> = [COLD, HOT].iter().flat_map(|t| supplies.iter().map(move |v| (*v, *t))).map(|(v, t)| point(run, v, t)).collect();
    eprintln!("inversion: DEIM sweep over {} supplies from {} V to {} V at {} C and {} C", supplies.len(), number(low), number(high), number(COLD), number(HOT));
    let swept = deim_entries(run, model, "inversion DEIM sweep", &points)?;
    let (cold, hot) = swept.split_at(supplies.len());
    let tables = table_sweeps(model, &supplies, cold, hot)?;
    for t in &tables {
        eprintln!("inversion: {}: {} entries, {} with one crossing, {} with none, {} with two or more", t.name, t.entries.len(), t.count(1), t.count(0), t.several().count());
    }

    // Direct brackets
    let brackets = entry_brackets(run, model, infos, &tables, &supplies, cold, hot)?;
    let (path_results, path_points) = match (settings.paths, paths) {
        (false, _) => (Vec::new(), Vec::new()),
        (true, Some(results)) => {
            // Bracket the paths of the own process only, since the brackets run at that process
            let own: Vec<PointPaths> = results.iter().filter(|r| run.targets.iter().any(|t| t.name == r.point && t.point.process == run.flow.process)).cloned().collect();
            (path_brackets(run, model, &own)?, own.iter().map(|r| r.point.clone()).collect())
        }
        (true, None) => bail!("the flow asks for path brackets, but no paths were timed"),
    };

    // Linear-scaling baseline
    let requests = requests_of(&model.rows, &model.stimuli, &model.grids);
    let base = simulate(run, "baseline base tables", &point(run, BASE_VDD, BASE_TEMP), &requests, model.step)?;
    let kit_grid = |cell: &str| infos.iter().find(|i| i.name == cell).map(|i| i.kit_grid.clone());
    let references = resolve(&run.flow.baseline.reference, &model.stimuli, kit_grid)?;
    let reference_requests: Vec<(Stimulus, f64, f64)> = references.iter().map(|r| (r.stimulus.clone(), r.slew, r.load)).collect();
    let at = |vdd: f64, temp: f64| simulate(run, "baseline reference entries", &point(run, vdd, temp), &reference_requests, model.step);
    let runs = ReferenceRuns {
        base: at(BASE_VDD, BASE_TEMP)?,
        volt: VOLT_POINTS.iter().map(|v| Ok((*v, at(*v, BASE_TEMP)?))).collect::<Result<_>>()?,
        temp: TEMP_POINTS.iter().map(|t| Ok((*t, at(BASE_VDD, *t)?))).collect::<Result<_>>()?,
    };
    let labels: Vec<String> = references.iter().map(ReferenceEntry::label).collect();
    let factors = fit(&runs, &labels)?;
    for (kind, name) in KINDS.iter().enumerate() {
        eprintln!("baseline: {name}: k_volt {:.5} /V, k_temp {:.6} /C over {} reference entries", factors.volt[kind], factors.temp[kind], references.len());
    }
    let temp_spread = temp_spread(&references, &runs)?;

    // Worst corners at the flight supplies
    let row_cells: Vec<String> = model.rows.iter().map(|r| model.stimuli[r.stimulus].cell.clone()).collect();
    let mut cells: Vec<String> = Vec::new();
    for cell in &row_cells {
        if !cells.contains(cell) {
            cells.push(cell.clone());
        }
    }
    let mut corners = Vec::new();
    let mut errors = Vec::new();
    for vdd in &settings.flight_supplies {
        let (cold_point, hot_point) = (point(run, *vdd, COLD), point(run, *vdd, HOT));
        let direct_cold = simulate(run, &format!("direct tables {}", cold_point.label()), &cold_point, &requests, model.step)?;
        let direct_hot = simulate(run, &format!("direct tables {}", hot_point.label()), &hot_point, &requests, model.step)?;
        let deim = deim_entries(run, model, &format!("DEIM at {} V", number(*vdd)), &[cold_point.clone(), hot_point.clone()])?;
        let linear_cold: Vec<Entry> = base.iter().map(|b| scale_entry(b, &factors, *vdd, COLD)).collect();
        let linear_hot: Vec<Entry> = base.iter().map(|b| scale_entry(b, &factors, *vdd, HOT)).collect();
        corners.extend(corner_counts(&run.flow.process, *vdd, Check::Setup, &cells, &row_cells, (&direct_cold, &direct_hot), (&linear_cold, &linear_hot), (&deim[0], &deim[1]))?);
        for (p, linear, ebcor, direct) in [(&cold_point, &linear_cold, &deim[0], &direct_cold), (&hot_point, &linear_hot, &deim[1], &direct_hot)] {
            let linear_errors = kind_errors(linear, direct)?;
            let ebcor_errors = kind_errors(ebcor, direct)?;
            for (kind, name) in KINDS.iter().enumerate() {
                errors.push(PointError { point: p.label(), temp: p.temp, kind: name.to_string(), linear_worst: linear_errors[kind].0, linear_median: linear_errors[kind].1, ebcor_worst: ebcor_errors[kind].0, ebcor_median: ebcor_errors[kind].1 });
            }
        }
        let total: usize = corners.iter().filter(|c| c.vdd == *vdd).map(|c| c.entries).sum();
        let wrong: usize = corners.iter().filter(|c| c.vdd == *vdd).map(|c| c.linear_wrong).sum();
        eprintln!("worst corner at {} V: linear scaling picks a wrong corner at {wrong} of {total} entries [{}]", number(*vdd), row_flag(run, &[COLD, HOT]));
    }

    // Worst corners at the flight supplies of the joint processes, linear scaling from their kit corners
    for corner in &settings.corners {
        let joint = select(models, &corner.process)?;
        let base = run.targets.iter().find(|t| t.name == corner.base).with_context(|| format!("worst-corner base {} is no corner that the flow writes", corner.base))?;
        let at = |temp: f64| Point { process: corner.process.clone(), vdd: supply(corner.vdd), temp };
        let (cold_point, hot_point) = (at(COLD), at(HOT));
        let base_tables = simulate(run, &format!("direct tables {}", base.point.label()), &base.point, &requests, joint.step)?;
        let direct_cold = simulate(run, &format!("direct tables {}", cold_point.label()), &cold_point, &requests, joint.step)?;
        let direct_hot = simulate(run, &format!("direct tables {}", hot_point.label()), &hot_point, &requests, joint.step)?;
        let deim = deim_entries(run, joint, &format!("DEIM at {} {} V", corner.process, number(corner.vdd)), &[cold_point.clone(), hot_point.clone()])?;
        let from = (base.point.vdd, base.point.temp);
        let linear_cold: Vec<Entry> = base_tables.iter().map(|b| scale_entry_from(b, &factors, from, corner.vdd, COLD)).collect();
        let linear_hot: Vec<Entry> = base_tables.iter().map(|b| scale_entry_from(b, &factors, from, corner.vdd, HOT)).collect();
        let counts = corner_counts(&corner.process, corner.vdd, corner.check, &cells, &row_cells, (&direct_cold, &direct_hot), (&linear_cold, &linear_hot), (&deim[0], &deim[1]))?;
        let total: usize = counts.iter().map(|c| c.entries).sum();
        let wrong: usize = counts.iter().map(|c| c.linear_wrong).sum();
        eprintln!("worst {} corner at {} {} V: linear scaling from {} picks a wrong corner at {wrong} of {total} entries [{}]", corner.check.label(), corner.process, number(corner.vdd), corner.base, row_flag(run, &[COLD, HOT]));
        corners.extend(counts);
        for (p, linear, ebcor, direct) in [(&cold_point, &linear_cold, &deim[0], &direct_cold), (&hot_point, &linear_hot, &deim[1], &direct_hot)] {
            let linear_errors = kind_errors(linear, direct)?;
            let ebcor_errors = kind_errors(ebcor, direct)?;
            for (kind, name) in KINDS.iter().enumerate() {
                errors.push(PointError { point: p.label(), temp: p.temp, kind: name.to_string(), linear_worst: linear_errors[kind].0, linear_median: linear_errors[kind].1, ebcor_worst: ebcor_errors[kind].0, ebcor_median: ebcor_errors[kind].1 });
            }
        }
    }

    let inversion = Inversion {
        run: run.run_id.clone(),
        supplies,
        sweep_decks: points.len() * deim_rows(model).len(),
        tables,
        brackets,
        paths: path_results,
        path_points,
        corners,
        baseline: Baseline { factors, references: references.len(), temp_spread, errors },
        notes,
    };
    run.save("inversion.json", &inversion)?;
    Ok(inversion)
}
