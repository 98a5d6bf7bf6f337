// Unmet figures and signoff/pending

use crate::deck::Stimulus;
use crate::flow::Target;
use crate::logic::written_arcs;
use crate::run::Run;
use crate::score::worst_of;
use anyhow::{Context, Result, bail};

/// A grid or family that misses its share, with its figure in units of the bound.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub key: String,
    pub figure: f64,
    pub reason: String,
}

/// Key prefixes of the rows that a flow owns. Each such row must stand for a miss of the run and quote its figure.
pub fn own_keys(flow: &str, cells: &[String]) -> Vec<String> {
    let mut keys: Vec<String> = ["grid", "family", "arc", "adder", "sdf"].iter().map(|kind| format!("ebcor:{flow}:{kind}:")).collect();
    keys.extend(cells.iter().map(|cell| format!("{flow}:liberty:{cell}/")));
    keys
}

/// Key prefixes that a flow with joint processes owns beside `own_keys`: the arcs and the families of each joint process.
pub fn joint_keys(flow: &str, joint: &[String]) -> Vec<String> {
    joint.iter().flat_map(|process| [format!("ebcor:{flow}:{process}:arc:"), format!("ebcor:{flow}:{process}:family:")]).collect()
}

/// Key prefix of the arcs left out at one process: ebcor:FLOW:arc: at the flow's own, ebcor:FLOW:PROCESS:arc: at another.
pub fn arc_prefix(flow: &str, own: &str, process: &str) -> String {
    if process == own { format!("ebcor:{flow}:arc:") } else { format!("ebcor:{flow}:{process}:arc:") }
}

/// Key prefix of the families of the basis of one process: ebcor:FLOW:family: for the flow's own, ebcor:FLOW:PROCESS:family: for a joint one.
pub fn family_prefix(flow: &str, process: &str, own: &str) -> String {
    if process == own { format!("ebcor:{flow}:family:") } else { format!("ebcor:{flow}:{process}:family:") }
}

/// Keys of the arcs that a run leaves out under one arc prefix.
pub fn omitted_arcs(prefix: &str, missed: &[Miss]) -> Vec<String> {
    missed.iter().filter_map(|m| m.key.strip_prefix(prefix).map(str::to_string)).collect()
}

/// Cells whose every written arc is left out, in the order of the stimuli.
pub fn omitted_cells(stimuli: &[Stimulus], omitted: &[String]) -> Vec<String> {
    let arcs = written_arcs(stimuli);
    let mut out: Vec<String> = Vec::new();
    for arc in &arcs {
        if !out.contains(&arc.cell) && arcs.iter().filter(|a| a.cell == arc.cell).all(|a| omitted.contains(&a.key())) {
            out.push(arc.cell.clone());
        }
    }
    out
}

/// A miss at every given corner for each cell whose every arc is left out under one arc prefix, quoting its worst arc figure.
pub fn cell_misses(flow: &str, arc_prefix: &str, stimuli: &[Stimulus], targets: &[Target], missed: &[Miss]) -> Vec<Miss> {
    let omitted = omitted_arcs(arc_prefix, missed);
    let mut out = Vec::new();
    for cell in omitted_cells(stimuli, &omitted) {
        let prefix = format!("{arc_prefix}{cell}/");
        let (figure, at) = worst_of(&missed.iter().filter(|m| m.key.starts_with(&prefix)).map(|m| (m.figure, m.key[prefix.len()..].to_string())).collect::<Vec<_>>());
        for target in targets {
            out.push(Miss {
                key: format!("{flow}:liberty:{cell}/{}/present", target.name),
                figure,
                reason: format!("left out of the library: every arc of the cell misses the bound, the worst by {figure:.3} of the bound ({cell}/{at})"),
            });
        }
    }
    out
}

/// Faults of the corner rows of a pending list: a corner of another process needs a row that
/// says that no training at its process exists, and a corner that the run writes has no row.
pub fn corner_faults(flow: &str, written: &[Target], other: &[Target], pending: &str) -> Vec<String> {
    let rows = pending_rows(pending);
    let key = |t: &Target| format!("{flow}:liberty:{}/present", t.name);
    let mut faults = Vec::new();
    for target in other {
        let needed = format!("no {} training", target.point.process);
        match rows.iter().find(|(k, _)| *k == key(target)) {
            None => faults.push(format!("{} is not listed, and no {} training exists", key(target), target.point.process)),
            Some((_, reason)) if !reason.contains(&needed) => faults.push(format!("{} does not say \"{needed}\"", key(target))),
            Some(_) => {}
        }
    }
    for target in written {
        if rows.iter().any(|(k, _)| *k == key(target)) {
            faults.push(format!("{} stands for a corner that this run writes", key(target)));
        }
    }
    faults
}

/// Rows of a pending list as (key, reason), comments and blank lines left out.
pub fn pending_rows(text: &str) -> Vec<(&str, &str)> {
    text.lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .map(|line| line.split_once(char::is_whitespace).map_or((line, ""), |(key, reason)| (key, reason.trim())))
        .collect()
}

/// Faults of a pending list against the misses of one run: a miss with no row, a row that
/// does not quote its figure to three decimals, and an own row that stands for no miss.
pub fn pending_faults(misses: &[Miss], pending: &str, own: &[String]) -> Vec<String> {
    let rows = pending_rows(pending);
    let mut faults = Vec::new();
    for miss in misses {
        // Take a miss with no figure, such as an adder that was not mapped, by its key alone
        if miss.figure.is_nan() {
            if !rows.iter().any(|(key, _)| *key == miss.key) {
                faults.push(format!("{} is not listed", miss.key));
            }
            continue;
        }
        let figure = format!("{:.3}", miss.figure);
        let quoted = |reason: &str| reason.split(|c: char| c.is_whitespace() || "(),;".contains(c)).any(|word| word == figure);
        match rows.iter().find(|(key, _)| *key == miss.key) {
            None => faults.push(format!("{} is not listed", miss.key)),
            Some((_, reason)) if !quoted(reason) => faults.push(format!("{} does not quote its figure {figure}", miss.key)),
            Some(_) => {}
        }
    }
    for (key, _) in &rows {
        if own.iter().any(|prefix| key.starts_with(prefix.as_str())) && !misses.iter().any(|miss| miss.key == *key) {
            faults.push(format!("{key} stands for no miss of this run"));
        }
    }
    faults
}

/// Writes the share misses beside the report and fails when signoff/pending is out of step with them.
pub fn check_misses(run: &Run, found: &[Miss]) -> Result<()> {
    let text: String = found.iter().map(|miss| format!("{}  {}\n", miss.key, miss.reason)).collect();
    std::fs::write(run.out.join("misses.txt"), &text)?;
    for miss in found {
        eprintln!("share missed: {}  {}", miss.key, miss.reason);
    }
    let mut own = own_keys(&run.flow.name, &run.flow.cells);
    own.extend(joint_keys(&run.flow.name, &run.flow.training.joint));
    let mut faults = listed_faults(run, found, &own)?;
    faults.extend(corner_faults(&run.flow.name, &run.targets, &run.other_process, &read_pending(run)?));
    if !faults.is_empty() {
        bail!("signoff/pending is out of step with this run:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

fn read_pending(run: &Run) -> Result<String> {
    let path = run.root.join("signoff/pending");
    std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))
}

/// Faults of the project's signoff/pending against the misses of a run, over the rows with the own key prefixes.
pub fn listed_faults(run: &Run, found: &[Miss], own: &[String]) -> Result<Vec<String>> {
    Ok(pending_faults(found, &read_pending(run)?, own))
}
