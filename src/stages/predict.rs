// Prediction and Liberty writing

use crate::deck::{Stimulus, capacitance, number};
use crate::flow::{Target, basis_flags, check_point, extrapolated};
use crate::liberty::{LibArc, LibCell, LibPin, Library, write_liberty};
use crate::logic::{timing_sense, written_arcs};
use crate::model::{Model, Row, arc_tables, deim_rows, rebuild, requests_of};
use crate::run::{Run, simulate};
use crate::stages::cells::CellInfo;
use crate::table::{Entry, KINDS};
use anyhow::{Context, Result, ensure};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Prediction {
    pub target: Target,
    pub entries: Vec<Entry>,
    pub simulated: Vec<usize>,
    pub capacitances: BTreeMap<String, (f64, f64)>,
    pub runs: usize,
}

pub fn predict(run: &Run, model: &Model, infos: &[CellInfo], target: &Target) -> Result<Prediction> {
    check_point(&target.point).with_context(|| format!("target {}", target.name))?;
    ensure!(model.process == target.point.process, "target {} is at process {}, but the basis given serves {}", target.name, target.point.process, model.process);
    if extrapolated(target.point.temp) {
        eprintln!("warning: {} at {} C is outside -40 C to 125 C, the models' validated range (model extrapolation)", target.name, target.point.temp);
    }
    for flag in basis_flags(&model.training, &target.point) {
        eprintln!("warning: {}: {flag}, so no unseen-point proof holds there", target.name);
    }
    let runs_before = run.pool.runs.load(std::sync::atomic::Ordering::Relaxed) + run.pool.hits.load(std::sync::atomic::Ordering::Relaxed);
    let rows = deim_rows(model);
    let picked: Vec<Row> = rows.iter().map(|r| model.rows[*r].clone()).collect();
    let requests = requests_of(&picked, &model.stimuli, &model.grids);
    let values = simulate(run, &format!("predict {}", target.name), &target.point, &requests, model.step)?;
    let measured: BTreeMap<usize, Entry> = rows.iter().copied().zip(values).collect();
    let entries = rebuild(model, &measured)?;

    let mut jobs = Vec::new();
    let mut names = Vec::new();
    for info in infos {
        for pin in &info.inputs {
            let stimulus = info.stimuli.iter().find(|s| &s.related == pin).with_context(|| format!("{} pin {pin} toggles nothing", info.name))?;
            jobs.push(run.decks.capacitance_job(stimulus, &target.point, run.flow.capacitance.slew, run.flow.capacitance.load)?);
            names.push(format!("{}/{pin}", info.name));
        }
    }
    let results = run.pool.run_all_ok(&format!("capacitance {}", target.name), &jobs)?;
    let mut capacitances = BTreeMap::new();
    for (name, measures) in names.into_iter().zip(results) {
        capacitances.insert(name, capacitance(&measures, target.point.vdd)?);
    }
    let runs = run.pool.runs.load(std::sync::atomic::Ordering::Relaxed) + run.pool.hits.load(std::sync::atomic::Ordering::Relaxed) - runs_before;
    eprintln!("{}: {} arc decks and {} capacitance decks at {} from the {} basis", target.name, requests.len(), jobs.len(), target.point.process, model.basis_label());
    let prediction = Prediction { target: target.clone(), entries, simulated: rows, capacitances, runs };
    run.save(&format!("predict_{}.json", target.name), &prediction)?;
    Ok(prediction)
}

/// Puts the arcs of each input together in the order of the cell's inputs, keeping the order of the arcs of one input.
pub fn in_input_order(inputs: &[String], arcs: &mut [LibArc]) {
    arcs.sort_by_key(|a| inputs.iter().position(|p| *p == a.related_pin));
}

/// Default tables of one prediction, and those that gained index points at their bends, with the
/// points added and the worst bend (in units of the interpolation share) before and after.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Bends {
    pub tables: usize,
    pub gained: usize,
    pub points: usize,
    pub worst_before: f64,
    pub worst_before_at: String,
    pub worst_after: f64,
    pub worst_after_at: String,
}

/// Bend check of every default arc of a prediction's tables, the left-out ones included.
pub fn bends(model: &Model, entries: &[Entry]) -> Result<Bends> {
    let mut out = Bends::default();
    for arc in written_arcs(&model.stimuli).iter().filter(|a| a.members.len() > 1) {
        for (kind, bent) in arc_tables(model, arc, entries)?.iter().enumerate() {
            let at = format!("{} {}", arc.key(), KINDS[kind]);
            out.tables += 1;
            out.gained += bent.gained() as usize;
            out.points += bent.added.0 + bent.added.1;
            if bent.before.is_nan() || bent.before > out.worst_before {
                (out.worst_before, out.worst_before_at) = (bent.before, at.clone());
            }
            if bent.after.is_nan() || bent.after > out.worst_after {
                (out.worst_after, out.worst_after_at) = (bent.after, at);
            }
        }
    }
    Ok(out)
}

/// Writes the Liberty file of one prediction, leaving out the arcs named by key.
pub fn liberty(run: &Run, model: &Model, infos: &[CellInfo], prediction: &Prediction, omitted: &[String]) -> Result<String> {
    let target = &prediction.target;
    let mut comment = vec![
        format!("Written by ebcor {} (DEIM prediction from the project's own ngspice runs)", env!("CARGO_PKG_VERSION")),
        format!("Run: {}", run.run_id),
        format!("Kit digest: {}", run.digest),
        format!("Point: {} V, {} C, process {}", number(target.point.vdd), number(target.point.temp), target.point.process),
        format!("Basis: {}, with DEIM runs at process {}", model.basis_label(), target.point.process),
    ];
    if extrapolated(target.point.temp) {
        comment.push(format!("Model extrapolation: {} C lies outside the models' validated range of -40 C to 125 C", number(target.point.temp)));
    }
    for flag in basis_flags(&model.training, &target.point) {
        comment.push(format!("Basis extrapolation: {flag}. No unseen-point proof holds at this point"));
    }
    let mut cells = Vec::new();
    for info in infos {
        if omitted.contains(&info.name) {
            continue;
        }
        let mut pins = Vec::new();
        for pin in &info.inputs {
            let (rise, fall) = prediction.capacitances[&format!("{}/{pin}", info.name)];
            pins.push(LibPin { name: pin.clone(), direction: "input".into(), function: None, rise_capacitance: Some(rise), fall_capacitance: Some(fall), arcs: Vec::new() });
        }
        let mut arcs = Vec::new();
        for arc in written_arcs(&model.stimuli).iter().filter(|a| a.cell == info.name) {
            if omitted.contains(&arc.key()) {
                eprintln!("{}: left out of {}", arc.key(), target.name);
                continue;
            }
            let stimuli: Vec<&Stimulus> = arc.members.iter().map(|m| &model.stimuli[*m]).collect();
            let tables = arc_tables(model, arc, &prediction.entries)?;
            arcs.push(LibArc {
                related_pin: arc.pin.clone(),
                timing_sense: timing_sense(&stimuli).into(),
                when: arc.when.clone(),
                sdf_cond: arc.sdf_cond.clone(),
                tables: tables.into_iter().map(|b| b.table).collect(),
            });
        }
        in_input_order(&info.inputs, &mut arcs);
        pins.push(LibPin { name: info.output.clone(), direction: "output".into(), function: Some(info.function.clone()), rise_capacitance: None, fall_capacitance: None, arcs });
        cells.push(LibCell { name: info.name.clone(), area: info.area, pins });
    }
    let library = Library {
        name: format!("ebcor_{}", target.name),
        comment,
        header: run.header.clone(),
        conditions: target.point.label(),
        process: 1.0,
        voltage: target.point.vdd,
        temperature: target.point.temp,
        cells,
    };
    let text = write_liberty(&library)?;
    let path = run.out.join(format!("ebcor_{}.lib", target.name));
    std::fs::write(&path, &text)?;
    eprintln!("wrote {}", path.display());
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::{Grid, Table};

    fn arc(pin: &str, when: Option<&str>) -> LibArc {
        let table = Table { grid: Grid { slews: vec![0.1], loads: vec![0.01] }, values: vec![vec![0.1]] };
        LibArc { related_pin: pin.into(), timing_sense: "non_unate".into(), when: when.map(str::to_string), sdf_cond: None, tables: vec![table; 4] }
    }

    #[test]
    fn arcs_follow_the_cells_input_order() {
        // Arcs listed B first, then A with two states and its default: A's three arcs come first
        // in their own order, then B's, for inputs in the order A, B; and B first for B, A
        let mut arcs = vec![arc("B", None), arc("A", Some("B")), arc("A", Some("!B")), arc("A", None)];
        let order = |arcs: &[LibArc]| arcs.iter().map(|a| format!("{}{}", a.related_pin, a.when.as_deref().unwrap_or(""))).collect::<Vec<_>>();
        in_input_order(&["A".to_string(), "B".to_string()], &mut arcs);
        assert_eq!(order(&arcs), ["AB", "A!B", "A", "B"]);
        in_input_order(&["B".to_string(), "A".to_string()], &mut arcs);
        assert_eq!(order(&arcs), ["B", "AB", "A!B", "A"]);
    }
}
