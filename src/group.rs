// Grouped ngspice runs

use crate::spice::{fill, number, spice_number};
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::BTreeMap;

/// Values of one entry by measurement name.
pub type Values = BTreeMap<String, f64>;
use std::path::Path;

/// Most entries in one group deck.
pub const MOST_ENTRIES: usize = 32;

/// Names of the checks that every entry measures and prints beside its own measurements.
pub const INPUT_SLEW: &str = "ebcor_input_slew";
pub const INPUT_EDGE: &str = "ebcor_input_edge";
pub const LOAD_OFFSET: &str = "ebcor_load_offset";
pub const INPUT_RETURN: &str = "ebcor_input_return";

/// Relative tolerance of an entry's input slew, first-edge time and load against its own deck.
pub const MATCH: f64 = 1e-4;

/// Stands in the common text for the lines that each entry sets for itself.
const LOAD_SLOT: &str = "* load of the entry";
const SOURCE_SLOT: &str = "* related source of the entry";

/// The group deck templates of decks/.
#[derive(Clone, Debug)]
pub struct Templates {
    pub frame: String,
    pub entry: String,
}

impl Templates {
    pub fn load(folder: &Path) -> Result<Templates> {
        let read = |name: &str| std::fs::read_to_string(folder.join(name)).with_context(|| format!("reading deck template {name}"));
        Ok(Templates { frame: read("group.sp")?, entry: read("group_entry.sp")? })
    }
}

/// The load capacitor of a deck.
#[derive(Clone, Debug, PartialEq)]
struct Load {
    line: String,
    name: String,
    value: String,
    farads: f64,
}

/// The piecewise-linear source of the related pin and its first edge.
#[derive(Clone, Debug, PartialEq)]
struct Source {
    line: String,
    name: String,
    node: String,
    corners: String,
    from: f64,
    to: f64,
    start: f64,
    end: f64,
    back: Option<f64>,
}

impl Source {
    fn sense(&self) -> &'static str {
        if self.to > self.from { "rise" } else { "fall" }
    }

    fn level(&self, fraction: f64) -> f64 {
        self.from + fraction * (self.to - self.from)
    }

    /// Time from 20% to 80% of the first edge, which is a straight ramp.
    fn slew(&self) -> f64 {
        0.6 * (self.end - self.start)
    }

    fn edge(&self) -> f64 {
        0.5 * (self.start + self.end)
    }
}

/// A single deck taken apart into the text that a group shares and the lines of its own.
#[derive(Clone, Debug)]
pub struct Parts {
    common: Vec<String>,
    load: Option<Load>,
    source: Option<Source>,
    tran: String,
    measures: Vec<String>,
    names: Vec<String>,
}

fn load_of(line: &str) -> Result<Load> {
    let words: Vec<&str> = line.split_whitespace().collect();
    ensure!(words.len() == 4, "load line '{line}' is not 'cload NODE 0 VALUE'");
    let farads = spice_number(words[3]).with_context(|| format!("load line '{line}'"))?;
    ensure!(farads > 0.0, "load line '{line}' has no positive capacitance");
    Ok(Load { line: line.to_string(), name: words[0].to_string(), value: words[3].to_string(), farads })
}

fn source_of(line: &str) -> Result<Source> {
    let words: Vec<&str> = line.split_whitespace().collect();
    ensure!(words.len() >= 4, "source line '{line}' has no nodes");
    let open = line.find("pwl(").with_context(|| format!("source line '{line}' has no pwl"))?;
    let close = line.rfind(')').filter(|c| *c > open).with_context(|| format!("source line '{line}' does not close its pwl"))?;
    let corners = line[open + 4..close].trim().to_string();
    let values: Vec<f64> = corners.split_whitespace().map(spice_number).collect::<Result<_>>().with_context(|| format!("source line '{line}'"))?;
    ensure!(values.len() >= 4 && values.len().is_multiple_of(2), "source line '{line}' does not hold time and value pairs");

    // Find the first edge
    let points: Vec<(f64, f64)> = values.chunks(2).map(|pair| (pair[0], pair[1])).collect();
    let mut edges = points.windows(2).filter(|pair| pair[0].1 != pair[1].1);
    let edge = edges.next().with_context(|| format!("source line '{line}' never changes"))?;
    ensure!(edge[1].0 > edge[0].0, "source line '{line}' has a step, not a ramp");

    // Find the edge back, which must return across the middle of the first
    let middle = 0.5 * (edge[0].1 + edge[1].1);
    let back = match edges.next() {
        None => None,
        Some(pair) => {
            let (from, to) = (pair[0].1, pair[1].1);
            ensure!(pair[1].0 > pair[0].0 && (to < from) == (edge[1].1 > edge[0].1) && (from - middle) * (to - middle) < 0.0, "source line '{line}' is no pulse whose second edge returns across the middle of its first");
            Some(pair[0].0 + (middle - from) / (to - from) * (pair[1].0 - pair[0].0))
        }
    };
    Ok(Source { line: line.to_string(), name: words[0].to_string(), node: words[1].to_string(), corners, from: edge[0].1, to: edge[1].1, start: edge[0].0, end: edge[1].0, back })
}

impl Parts {
    /// Takes a single deck apart, or fails where it cannot be an entry of a group.
    pub fn of(deck: &str) -> Result<Parts> {
        let mut common = Vec::new();
        let (mut load, mut source, mut tran) = (None, None, None);
        let mut measures = Vec::new();
        for line in deck.lines() {
            let first = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
            if first == ".control" || first == ".endc" {
                bail!("the deck has a control block of its own");
            } else if first == ".tran" {
                ensure!(tran.is_none(), "the deck has more than one .tran line");
                tran = Some(line[1..].to_string());
            } else if first == ".meas" || first == ".measure" {
                measures.push(line[1..].to_string());
            } else if first == "cload" {
                ensure!(load.is_none(), "the deck has more than one load line");
                load = Some(load_of(line)?);
                common.push(LOAD_SLOT.to_string());
            } else if first.starts_with('v') && line.to_ascii_lowercase().contains("pwl(") {
                ensure!(source.is_none(), "the deck has more than one pwl source");
                source = Some(source_of(line)?);
                common.push(SOURCE_SLOT.to_string());
            } else {
                common.push(line.to_string());
            }
        }
        let tran = tran.context("the deck has no .tran line")?;
        ensure!(!measures.is_empty(), "the deck has no .meas line");
        ensure!(common.last().map(|l| l.trim().eq_ignore_ascii_case(".end")) == Some(true), "the deck does not end with .end");
        common.pop();
        let names: Vec<String> = measures.iter().filter_map(|line| line.split_whitespace().nth(2)).map(str::to_ascii_lowercase).collect();
        ensure!(names.len() == measures.len(), "a .meas line of the deck has no name");
        let mut sorted = names.clone();
        sorted.sort();
        sorted.dedup();
        ensure!(sorted.len() == names.len(), "the deck measures one name twice");
        for reserved in [INPUT_SLEW, INPUT_EDGE, INPUT_RETURN, LOAD_OFFSET] {
            ensure!(!names.iter().any(|n| n == reserved), "the deck measures {reserved}, which the group uses for its checks");
        }
        Ok(Parts { common, load, source, tran, measures, names })
    }

    /// Text that every entry of one group shares, the key on which decks are grouped.
    pub fn common(&self) -> String {
        self.common.join("\n")
    }

    /// What the log of this entry must show: its measurement names, input slew and first edge (s) and load (F).
    fn expect(&self) -> Expect {
        Expect {
            names: self.names.clone(),
            slew: self.source.as_ref().map(Source::slew),
            edge: self.source.as_ref().map(Source::edge),
            back: self.source.as_ref().and_then(|s| s.back),
            load: self.load.as_ref().map(|l| (format!("@{}[capacitance]", l.name.to_ascii_lowercase()), l.farads)),
        }
    }
}

/// What one entry's section of the log must hold.
#[derive(Clone, Debug, PartialEq)]
pub struct Expect {
    pub names: Vec<String>,
    pub slew: Option<f64>,
    pub edge: Option<f64>,
    pub back: Option<f64>,
    pub load: Option<(String, f64)>,
}

/// A group deck and what each of its entries must show.
#[derive(Clone, Debug)]
pub struct GroupDeck {
    pub text: String,
    pub expects: Vec<Expect>,
}

/// Writes one group deck from single decks whose common text is the same.
pub fn group_deck(templates: &Templates, entries: &[(&str, &Parts)]) -> Result<GroupDeck> {
    let (_, first) = entries.first().context("a group needs at least one entry")?;
    ensure!(entries.len() <= MOST_ENTRIES, "a group holds at most {MOST_ENTRIES} entries, not {}", entries.len());
    for (label, parts) in &entries[1..] {
        if let Some((mine, theirs)) = first.common.iter().zip(&parts.common).find(|(a, b)| a != b) {
            bail!("{label} cannot join the group of {}: its line '{theirs}' differs from '{mine}'", entries[0].0);
        }
        ensure!(first.common.len() == parts.common.len(), "{label} cannot join the group of {}: its deck has {} shared lines, not {}", entries[0].0, parts.common.len(), first.common.len());
        ensure!(parts.load.is_some() == first.load.is_some() && parts.source.is_some() == first.source.is_some(), "{label} cannot join the group of {}: their load and source lines differ", entries[0].0);
    }

    // Put the first entry's own lines in the netlist
    let common: Vec<&str> = first
        .common
        .iter()
        .map(|line| match line.as_str() {
            LOAD_SLOT => first.load.as_ref().map_or("", |l| l.line.as_str()),
            SOURCE_SLOT => first.source.as_ref().map_or("", |s| s.line.as_str()),
            other => other,
        })
        .collect();

    let mut blocks = Vec::new();
    let mut references = Vec::new();
    for (index, (label, parts)) in entries.iter().enumerate() {
        let mut alters = Vec::new();
        let mut checks = Vec::new();
        if let Some(load) = &parts.load {
            references.push(format!("cref{} 0 0 {}", index + 1, load.value));
            alters.push(format!("alter {} = @cref{}[capacitance]", load.name, index + 1));
        }
        if let Some(source) = &parts.source {
            alters.push(format!("alter @{}[pwl] = [ {} ]", source.name, source.corners));
            let (node, sense) = (&source.node, source.sense());
            checks.push(format!("meas tran {INPUT_SLEW} trig v({node}) val={} {sense}=1 targ v({node}) val={} {sense}=1", number(source.level(0.2)), number(source.level(0.8))));
            checks.push(format!("meas tran {INPUT_EDGE} when v({node})={} {sense}=1", number(source.level(0.5))));
            if source.back.is_some() {
                let back = if sense == "rise" { "fall" } else { "rise" };
                checks.push(format!("meas tran {INPUT_RETURN} when v({node})={} {back}=1", number(source.level(0.5))));
            }
        }
        if let Some(load) = &parts.load {
            checks.push(format!("print @{}[capacitance]", load.name));
            checks.push(format!("let {LOAD_OFFSET} = @{}[capacitance] - @cref{}[capacitance]", load.name, index + 1));
            checks.push(format!("print {LOAD_OFFSET}"));
        }
        let mut fields = BTreeMap::new();
        fields.insert("index", (index + 1).to_string());
        fields.insert("label", label.to_string());
        fields.insert("alters", alters.join("\n"));
        fields.insert("tran", parts.tran.clone());
        fields.insert("measures", parts.measures.join("\n"));
        fields.insert("checks", checks.join("\n"));
        blocks.push(fill(&templates.entry, &fields)?.replace("\n\n", "\n"));
    }

    let mut fields = BTreeMap::new();
    fields.insert("common", common.join("\n"));
    fields.insert("references", references.join("\n"));
    fields.insert("entries", blocks.concat().trim_end().to_string());
    let text = fill(&templates.frame, &fields)?;
    Ok(GroupDeck { text, expects: entries.iter().map(|(_, parts)| parts.expect()).collect() })
}

fn marker(line: &str) -> Option<(usize, bool)> {
    let rest = line.trim().strip_prefix("ebcor entry ")?;
    let (index, word) = rest.split_once(' ')?;
    let index = index.parse().ok()?;
    match word {
        "begin" => Some((index, true)),
        "end" => Some((index, false)),
        _ => None,
    }
}

/// Whether a log line reports an error, a failed measurement or an aborted transient.
///
/// An aborted transient says only "Timestep too small" and "simulation(s) aborted", and the
/// measurements after it read its partial plot, so both count as errors.
fn is_error(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    ["error", "fatal", "aborted", "failed", "timestep too small"].iter().any(|word| lower.contains(word))
}

fn near(value: f64, target: f64) -> bool {
    (value - target).abs() <= MATCH * target.abs()
}

/// Values of one entry's section, or why the entry failed.
fn read_section(lines: &[&str], expect: &Expect) -> Result<Values> {
    if let Some(line) = lines.iter().find(|l| is_error(l)) {
        bail!("ngspice reported: {}", line.trim());
    }
    let mut wanted: Vec<String> = expect.names.clone();
    wanted.extend([INPUT_SLEW.to_string(), INPUT_EDGE.to_string(), INPUT_RETURN.to_string()]);
    wanted.extend(expect.load.iter().flat_map(|(name, _)| [name.clone(), LOAD_OFFSET.to_string()]));
    let mut found = Values::new();
    for line in lines {
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim().to_ascii_lowercase();
        if !wanted.contains(&name) {
            continue;
        }
        ensure!(!found.contains_key(&name), "{name} is printed twice");
        let word = right.split_whitespace().next().unwrap_or("");
        let value: f64 = word.parse().map_err(|_| anyhow!("{name} is unset ({})", right.trim()))?;
        ensure!(value.is_finite(), "{name} is not finite");
        found.insert(name, value);
    }
    for name in &expect.names {
        ensure!(found.contains_key(name), "{name} is missing");
    }

    // Check that the entry ran on its own ramp and load
    let checks = [(INPUT_SLEW, expect.slew, "input slew"), (INPUT_EDGE, expect.edge, "first-edge time"), (INPUT_RETURN, expect.back, "second-edge time")];
    for (name, target, what) in checks {
        let Some(target) = target else { continue };
        let value = found.get(name).copied().with_context(|| format!("{name} is missing"))?;
        ensure!(near(value, target), "its {what} is {value:e} s, not its own {target:e} s");
    }
    if let Some((name, farads)) = &expect.load {
        let value = found.get(name).copied().with_context(|| format!("{name} is missing"))?;
        ensure!(near(value, *farads), "its load is {value:e} F, not its own {farads:e} F");
        let offset = found.get(LOAD_OFFSET).copied().with_context(|| format!("{LOAD_OFFSET} is missing"))?;
        ensure!(offset == 0.0, "its load differs from its own deck's by {offset:e} F");
    }
    found.retain(|name, _| expect.names.contains(name));
    Ok(found)
}

/// Reads a group's log into one result for each entry, or fails the whole group.
///
/// An error outside every entry's section, or markers out of order, fail the group.
/// A section with an error, a measurement missing or printed twice, or a ramp or load
/// that is not the entry's own fails that entry alone, as does a missing or truncated section.
pub fn read_log(log: &str, expects: &[Expect]) -> Result<Vec<Result<Values>>> {
    let mut sections: Vec<Option<Vec<&str>>> = vec![None; expects.len()];
    let mut open: Option<(usize, Vec<&str>)> = None;
    let mut next = 1;
    for line in log.lines() {
        match (marker(line), open.take()) {
            (Some((index, true)), None) => {
                ensure!(index == next && index <= expects.len(), "the log begins entry {index} where entry {next} of {} was due", expects.len());
                open = Some((index, Vec::new()));
            }
            (Some((index, false)), Some((current, lines))) => {
                ensure!(index == current, "the log ends entry {index} inside entry {current}");
                sections[current - 1] = Some(lines);
                next = current + 1;
            }
            (Some((index, begin)), state) => {
                let inside = state.map_or("outside every entry".to_string(), |(current, _)| format!("inside entry {current}"));
                bail!("the log {} entry {index} {inside}", if begin { "begins" } else { "ends" });
            }
            (None, Some((current, mut lines))) => {
                lines.push(line);
                open = Some((current, lines));
            }
            (None, None) => {
                ensure!(!is_error(line), "ngspice reported outside every entry: {}", line.trim());
            }
        }
    }

    let truncated = open.map(|(current, _)| current);
    Ok(sections
        .iter()
        .zip(expects)
        .enumerate()
        .map(|(n, (section, expect))| match section {
            Some(lines) => read_section(lines, expect).with_context(|| format!("entry {}", n + 1)),
            None if truncated == Some(n + 1) => Err(anyhow!("entry {}: the log ends inside its section", n + 1)),
            None => Err(anyhow!("entry {}: the log has no section for it", n + 1)),
        })
        .collect())
}

/// Entries of a group, so that every worker has a group while there are entries enough.
pub fn group_size(entries: usize, workers: usize) -> usize {
    entries.div_ceil(workers.max(1)).clamp(2, MOST_ENTRIES)
}

/// Splits a bucket of entries into the fewest groups of at most `size`, as equal as they can be.
pub fn split_sizes(count: usize, size: usize) -> Vec<usize> {
    let size = size.clamp(1, MOST_ENTRIES);
    let groups = count.div_ceil(size);
    (0..groups).map(|g| count / groups + usize::from(g < count % groups)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A hand-made arc deck of an inverter at one load, ramp, stop time and temperature.
    fn deck(load: &str, ramp_end: &str, stop: &str, temp: &str) -> String {
        format!(
            "Ebcor arc inv A none\n* kit digest d\n.temp {temp}\nvdd vdd 0 1.2\nvA A 0 pwl(0 0 0.05n 0 {ramp_end}n 1.2 1.67n 1.2 2.17n 0)\nx1 A Y vdd vss inv\ncload Y 0 {load}p\n.save v(A) v(Y)\n.tran 1e-3n {stop}n 0 1e-3n\n.meas tran delay_first trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1\n.meas tran settle_first find v(Y) at=1.67n\n.end\n"
        )
    }

    fn templates() -> Templates {
        Templates::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks")).unwrap()
    }

    fn lines_starting<'a>(text: &'a str, prefix: &str) -> Vec<&'a str> {
        text.lines().filter(|l| l.starts_with(prefix)).collect()
    }

    #[test]
    fn entries_share_all_but_their_own_lines() {
        let a = Parts::of(&deck("0.01", "0.55", "3.29", "25")).unwrap();
        let b = Parts::of(&deck("0.05", "0.3", "4.1", "25")).unwrap();
        assert_eq!(a.common(), b.common());
        assert!(!a.common().contains(".tran") && !a.common().contains(".meas") && !a.common().contains("cload") && !a.common().contains("pwl"));
        assert_eq!(a.names, ["delay_first", "settle_first"]);
    }

    #[test]
    fn decks_that_differ_in_temp_are_refused() {
        let (cold, hot) = (Parts::of(&deck("0.01", "0.55", "3.29", "-55")).unwrap(), Parts::of(&deck("0.01", "0.55", "3.29", "55")).unwrap());
        assert_ne!(cold.common(), hot.common());
        let message = group_deck(&templates(), &[("cold", &cold), ("hot", &hot)]).unwrap_err().to_string();
        println!("{message}");
        assert!(message.contains("hot cannot join the group of cold") && message.contains("'.temp 55'") && message.contains("'.temp -55'"), "{message}");

        // In the other order the hot deck leads
        let message = group_deck(&templates(), &[("hot", &hot), ("cold", &cold)]).unwrap_err().to_string();
        assert!(message.contains("cold cannot join the group of hot"), "{message}");
    }

    #[test]
    fn decks_that_cannot_be_entries_are_refused() {
        let good = deck("0.01", "0.55", "3.29", "25");
        let two_loads = good.replace("cload Y 0 0.01p\n", "cload Y 0 0.01p\ncload Y 0 0.02p\n");
        let no_tran = good.replace(".tran 1e-3n 3.29n 0 1e-3n\n", "");
        let no_end = good.replace(".end\n", "");
        let step = good.replace("pwl(0 0 0.05n 0 0.55n 1.2", "pwl(0 0 0.05n 0 0.05n 1.2");
        let flat = good.replace("0.55n 1.2 1.67n 1.2 2.17n 0", "0.55n 0");
        let twice = good.replace(".meas tran settle_first", ".meas tran delay_first");
        let zero_load = good.replace("cload Y 0 0.01p", "cload Y 0 0p");
        let negative_load = good.replace("cload Y 0 0.01p", "cload Y 0 -0.01p");
        let unnamed = good.replace(".meas tran settle_first find v(Y) at=1.67n", ".meas tran");
        let cases = [
            ("two loads", two_loads),
            ("no .tran", no_tran),
            ("no .end", no_end),
            ("a step", step),
            ("a flat source", flat),
            ("a name twice", twice),
            ("a load of 0 F", zero_load),
            ("a load of -10 fF", negative_load),
            ("a .meas line without a name", unnamed),
        ];
        for (what, text) in cases {
            let result = Parts::of(&text);
            println!("{what}: {:?}", result.as_ref().err().map(|e| e.to_string()));
            assert!(result.is_err(), "{what} must be refused");
        }
        assert!(group_deck(&templates(), &[]).is_err());
    }

    #[test]
    fn a_deck_with_one_more_shared_line_is_refused() {
        // Title, digest, .temp, vdd, source, x1, load, .save: 8 shared lines against 9
        let a = Parts::of(&deck("0.01", "0.55", "3.29", "25")).unwrap();
        let b = Parts::of(&deck("0.01", "0.55", "3.29", "25").replace(".end\n", ".option reltol=1e-4\n.end\n")).unwrap();
        let message = group_deck(&templates(), &[("a", &a), ("b", &b)]).unwrap_err().to_string();
        assert!(message.contains("9 shared lines, not 8"), "{message}");
    }

    #[test]
    fn group_deck_sets_each_entry_and_quits() {
        let a = Parts::of(&deck("0.01", "0.55", "3.29", "25")).unwrap();
        let b = Parts::of(&deck("0.05", "0.3", "4.1", "25")).unwrap();
        let group = group_deck(&templates(), &[("a", &a), ("b", &b)]).unwrap();
        let text = &group.text;
        println!("{text}");
        assert!(text.starts_with("Ebcor arc inv A none\n"));
        assert!(lines_starting(text, ".tran").is_empty() && lines_starting(text, ".meas").is_empty());

        // The netlist holds the first entry's lines, and each entry sets its own
        assert_eq!(lines_starting(text, "cload"), ["cload Y 0 0.01p"]);
        assert_eq!(lines_starting(text, "vA "), ["vA A 0 pwl(0 0 0.05n 0 0.55n 1.2 1.67n 1.2 2.17n 0)"]);
        assert_eq!(lines_starting(text, "destroy all").len(), 2);
        assert_eq!(lines_starting(text, "cref"), ["cref1 0 0 0.01p", "cref2 0 0 0.05p"]);
        assert_eq!(lines_starting(text, "alter cload"), ["alter cload = @cref1[capacitance]", "alter cload = @cref2[capacitance]"]);
        assert_eq!(lines_starting(text, "alter @vA[pwl]"), ["alter @vA[pwl] = [ 0 0 0.05n 0 0.55n 1.2 1.67n 1.2 2.17n 0 ]", "alter @vA[pwl] = [ 0 0 0.05n 0 0.3n 1.2 1.67n 1.2 2.17n 0 ]"]);
        assert_eq!(lines_starting(text, "tran "), ["tran 1e-3n 3.29n 0 1e-3n", "tran 1e-3n 4.1n 0 1e-3n"]);

        // 20% and 80% of 1.2 V are 0.24 V and 0.96 V, 50% is 0.6 V
        assert_eq!(lines_starting(text, "meas tran ebcor_input_slew")[1], "meas tran ebcor_input_slew trig v(A) val=0.24 rise=1 targ v(A) val=0.96 rise=1");
        assert_eq!(lines_starting(text, "meas tran ebcor_input_edge")[1], "meas tran ebcor_input_edge when v(A)=0.6 rise=1");
        assert_eq!(lines_starting(text, "meas tran ebcor_input_return")[1], "meas tran ebcor_input_return when v(A)=0.6 fall=1");
        assert_eq!(lines_starting(text, "echo ebcor entry"), ["echo ebcor entry 1 begin", "echo ebcor entry 1 end", "echo ebcor entry 2 begin", "echo ebcor entry 2 end"]);
        assert!(text.ends_with("quit\n.endc\n.end\n"), "{text}");

        // A 0.25 ns ramp from 0.05 ns has a 0.15 ns slew and crosses 50% at 0.175 ns, into 50 fF
        let expect = &group.expects[1];
        assert!((expect.slew.unwrap() - 0.15e-9).abs() < 1e-21 && (expect.edge.unwrap() - 0.175e-9).abs() < 1e-21);

        // The ramp back from 1.67 ns to 2.17 ns crosses 0.6 V at 1.92 ns
        assert!((expect.back.unwrap() - 1.92e-9).abs() < 1e-21);
        assert_eq!(expect.load.as_ref().unwrap().0, "@cload[capacitance]");
        assert!((expect.load.as_ref().unwrap().1 - 50e-15).abs() < 1e-27);
    }

    #[test]
    fn a_falling_first_edge_is_checked_falling() {
        let text = deck("0.01", "0.55", "3.29", "25").replace("pwl(0 0 0.05n 0 0.55n 1.2 1.67n 1.2 2.17n 0)", "pwl(0 1.2 0.05n 1.2 0.55n 0 1n 0 1.2n 0.9)");
        let parts = Parts::of(&text).unwrap();
        let group = group_deck(&templates(), &[("a", &parts)]).unwrap();
        assert_eq!(lines_starting(&group.text, "meas tran ebcor_input_slew"), ["meas tran ebcor_input_slew trig v(A) val=0.96 fall=1 targ v(A) val=0.24 fall=1"]);
        assert_eq!(lines_starting(&group.text, "meas tran ebcor_input_return"), ["meas tran ebcor_input_return when v(A)=0.6 rise=1"]);
        assert!((group.expects[0].slew.unwrap() - 0.3e-9).abs() < 1e-21);

        // Back from 0 V at 1 ns to 0.9 V at 1.2 ns crosses 0.6 V two thirds of the way, at 1.1333 ns
        assert!((group.expects[0].back.unwrap() - 1.0e-9 - 0.2e-9 * 2.0 / 3.0).abs() < 1e-21);

        // A second edge that does not come back across the middle is no pulse
        for corners in ["pwl(0 1.2 0.05n 1.2 0.55n 0 1n 0 1.2n 0.5)", "pwl(0 1.2 0.05n 1.2 0.55n 0.3 1n 0.3 1.2n 0)"] {
            let text = deck("0.01", "0.55", "3.29", "25").replace("pwl(0 0 0.05n 0 0.55n 1.2 1.67n 1.2 2.17n 0)", corners);
            assert!(Parts::of(&text).is_err(), "{corners}");
        }
    }

    /// What an entry at a 0.3 ns slew, first edge at 0.3 ns and 10 fF must show.
    fn expect() -> Expect {
        Expect { names: vec!["delay_first".into(), "settle_first".into()], slew: Some(0.3e-9), edge: Some(0.3e-9), back: Some(1.9e-9), load: Some(("@cload[capacitance]".into(), 10e-15)) }
    }

    /// One entry's section with a delay, a slew and a load.
    fn section(index: usize, delay: &str, slew: &str, load: &str) -> String {
        format!(
            "ebcor entry {index} begin\nDoing analysis at TEMP = 25.000000\ndelay_first         =  {delay} targ=  1e-10 trig=  2e-10\nsettle_first        =  1.0e-05\nebcor_input_slew    =  {slew} targ= 1 trig= 1\nebcor_input_edge    =  3.000000e-10\nebcor_input_return  =  1.900000e-09\n@cload[capacitance] = {load}\nebcor_load_offset = 0.000000e+00\nebcor entry {index} end\n"
        )
    }

    fn good(index: usize) -> String {
        section(index, "1.234567e-10", "3.000000e-10", "1.000000e-14")
    }

    #[test]
    fn a_good_log_gives_every_entry() {
        let log = format!("Note: No compatibility mode selected!\nCircuit: ebcor arc\n{}{}ngspice-45 done\n", good(1), section(2, "2.5e-10", "3.000000e-10", "1.000000e-14"));
        let results = read_log(&log, &[expect(), expect()]).unwrap();
        let first = results[0].as_ref().unwrap();
        assert_eq!(first["delay_first"], 1.234567e-10);
        assert_eq!(first["settle_first"], 1.0e-5);
        assert_eq!(first.len(), 2, "the checks are not values of the entry");
        assert_eq!(results[1].as_ref().unwrap()["delay_first"], 2.5e-10);
    }

    #[test]
    fn ramp_and_load_limits_are_relative() {
        // 1e-4 of 0.3 ns is 0.03 ps, and of 10 fF is 1 aF
        let cases = [
            (section(1, "1e-10", "3.000290e-10", "1.000000e-14"), true),
            (section(1, "1e-10", "3.000310e-10", "1.000000e-14"), false),
            (section(1, "1e-10", "2.999690e-10", "1.000000e-14"), false),
            (section(1, "1e-10", "3.000000e-10", "1.000090e-14"), true),
            (section(1, "1e-10", "3.000000e-10", "1.000110e-14"), false),
            (section(1, "1e-10", "3.000000e-10", "0.999890e-14"), false),
        ];
        let offset = section(1, "1e-10", "3.000000e-10", "1.000000e-14").replace("ebcor_load_offset = 0.000000e+00", "ebcor_load_offset = -3.155444e-30");
        let back = |value: &str| section(1, "1e-10", "3.000000e-10", "1.000000e-14").replace("ebcor_input_return  =  1.900000e-09", &format!("ebcor_input_return  =  {value}"));

        // 1e-4 of 1.9 ns is 0.19 ps
        let extra = [(offset, false), (back("1.900180e-09"), true), (back("1.900200e-09"), false), (back("1.899800e-09"), false)];
        for (log, passes) in cases.into_iter().chain(extra) {
            let result = &read_log(&log, &[expect()]).unwrap()[0];
            println!("{:?}", result.as_ref().map_err(|e| format!("{e:#}")));
            assert_eq!(result.is_ok(), passes, "{log}");
        }
    }

    #[test]
    fn an_error_in_a_section_fails_that_entry_alone() {
        let broken = good(2).replace("Doing analysis", "Error: no such device or model name vin\nDoing analysis");
        let unset = good(3).replace("delay_first         =  1.234567e-10 targ=  1e-10 trig=  2e-10", "Error: measure  delay_first  trig(TARG) : out of interval\n meas tran delay_first failed!");
        let log = format!("{}{broken}{unset}", good(1));
        let results = read_log(&log, &[expect(), expect(), expect()]).unwrap();
        assert!(results[0].is_ok());
        let messages: Vec<String> = results[1..].iter().map(|r| format!("{:#}", r.as_ref().unwrap_err())).collect();
        println!("{messages:#?}");
        assert!(messages[0].contains("entry 2") && messages[0].contains("no such device"));
        assert!(messages[1].contains("entry 3") && messages[1].contains("out of interval"));
    }

    #[test]
    fn garbled_sections_fail_their_entries() {
        let twice = good(2).replace("settle_first ", "settle_first        =  2.0e-05\nsettle_first ");
        let missing = good(3).replace("settle_first        =  1.0e-05\n", "");
        let unset = good(4).replace("delay_first         =  1.234567e-10", "delay_first         =  failed");
        let aborted = good(8).replace("Doing analysis", "doAnalyses: TRAN:  Timestep too small; time = 1.13539e-10, timestep = 6.03117e-25: trouble with node \"vss#branch\"\nDoing analysis");
        let no_slew = good(5).replace("ebcor_input_slew    =  3.000000e-10 targ= 1 trig= 1\n", "");
        let truncated: String = good(6).lines().take(3).map(|l| format!("{l}\n")).collect();
        let log = format!("{}{twice}{missing}{unset}{no_slew}{}{}{aborted}", good(1), good(6), good(7));
        let results = read_log(&log, &vec![expect(); 8]).unwrap();
        let message = format!("{:#}", results[7].as_ref().unwrap_err());
        assert!(message.contains("entry 8") && message.contains("Timestep too small"), "{message}");
        let log = format!("{}{twice}{missing}{unset}{no_slew}{truncated}", good(1));
        let results = read_log(&log, &vec![expect(); 7]).unwrap();
        let messages: Vec<String> = results.iter().map(|r| r.as_ref().err().map_or("ok".to_string(), |e| format!("{e:#}"))).collect();
        println!("{messages:#?}");
        assert_eq!(messages[0], "ok");
        assert!(messages[1].contains("settle_first is printed twice"));
        assert!(messages[2].contains("settle_first is missing"));
        assert!(messages[3].contains("failed"));
        let log = good(1).replace("delay_first         =  1.234567e-10", "delay_first         =  nan");
        let message = format!("{:#}", read_log(&log, &[expect()]).unwrap()[0].as_ref().unwrap_err());
        assert!(message.contains("delay_first is not finite"), "{message}");
        assert!(messages[4].contains("ebcor_input_slew is missing"));
        assert!(messages[5].contains("ends inside its section"));
        assert!(messages[6].contains("no section"));
    }

    #[test]
    fn garbled_logs_fail_the_group() {
        let outside = format!("{}Error: circuit not parsed\n{}", good(1), good(2));
        let skipped = format!("{}{}", good(1), good(3));
        let nested = format!("ebcor entry 1 begin\n{}", good(2));
        let stray_end = format!("{}ebcor entry 1 end\n{}", good(1), good(2));
        for (what, log) in [("an error outside", outside), ("a skipped entry", skipped), ("a nested entry", nested), ("a stray end", stray_end)] {
            let result = read_log(&log, &[expect(), expect(), expect()]);
            println!("{what}: {:?}", result.as_ref().err().map(|e| e.to_string()));
            assert!(result.is_err(), "{what} must fail the group");
        }
        let beyond = format!("{}{}", good(1), good(2));
        assert!(read_log(&beyond, &[expect()]).is_err(), "a section past the last entry must fail the group");
    }

    #[test]
    fn groups_give_every_worker_work() {
        assert_eq!(group_size(200, 2), 32);
        assert_eq!(group_size(64, 2), 32);
        assert_eq!(group_size(65, 2), 32);
        assert_eq!(group_size(40, 2), 20);
        assert_eq!(group_size(5, 2), 3);
        assert_eq!(group_size(3, 8), 2);
        assert_eq!(group_size(7, 0), 7);
    }

    #[test]
    fn groups_are_split_evenly() {
        assert_eq!(split_sizes(40, 32), [20, 20]);
        assert_eq!(split_sizes(33, 32), [17, 16]);
        assert_eq!(split_sizes(32, 32), [32]);
        assert_eq!(split_sizes(5, 2), [2, 2, 1]);
        assert_eq!(split_sizes(70, 100), [24, 23, 23]);
        assert!(split_sizes(0, 4).is_empty());

        // No group is larger than asked, down to one entry
        assert_eq!(split_sizes(3, 1), [1, 1, 1]);
        assert_eq!(split_sizes(2, 0), [1, 1]);
    }
}
