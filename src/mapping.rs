// Mapping readiness of a written library

use crate::liberty::function::parse;
use crate::liberty::reader::{Group, parse_groups};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeSet;
use std::path::Path;

/// A cell as a technology mapper sees it.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct LibertyCell {
    pub name: String,
    pub inputs: Vec<String>,
    /// Output pins with their functions.
    pub outputs: Vec<(String, String)>,
    /// Inout and internal pins.
    pub other_pins: Vec<String>,
    /// (related input, output) pairs with at least one timing group.
    pub timed: BTreeSet<(String, String)>,
    /// Holds an ff, latch or statetable group.
    pub sequential: bool,
    pub dont_use: bool,
}

// Cells

/// Cells of every library group in a Liberty text.
pub fn read_cells(text: &str) -> Result<Vec<LibertyCell>> {
    let top = parse_groups(text)?;
    if let Some(other) = top.groups.iter().find(|group| group.kind != "library") {
        bail!("{} stands outside any library group", other.title());
    }
    if top.groups.is_empty() {
        bail!("the text holds no library group");
    }
    let mut cells = Vec::new();
    for library in &top.groups {
        for group in library.groups.iter().filter(|group| group.kind == "cell") {
            cells.push(cell_of(group)?);
        }
    }
    Ok(cells)
}

fn cell_of(group: &Group) -> Result<LibertyCell> {
    let name = match group.args.as_slice() {
        [name] => name.clone(),
        _ => bail!("the cell group at line {} has {} names where one was expected", group.line, group.args.len()),
    };
    let mut cell = LibertyCell { name: name.clone(), ..LibertyCell::default() };

    // dont_use flag
    if let Some((value, line)) = group.attribute("dont_use") {
        cell.dont_use = match value {
            "true" => true,
            "false" => false,
            _ => bail!("cell {name} has dont_use \"{value}\" at line {line}, which is neither true nor false"),
        };
    }

    // pins, states and arcs
    let mut states = Vec::new();
    let mut functions = Vec::new();
    let mut related = Vec::new();
    for sub in &group.groups {
        match sub.kind.as_str() {
            "ff" | "latch" => {
                cell.sequential = true;
                states.extend(sub.args.iter().cloned());
            }
            "ff_bank" | "latch_bank" | "statetable" => cell.sequential = true,
            "pin" => {
                if sub.args.is_empty() {
                    bail!("cell {name} has a pin group without a name at line {}", sub.line);
                }
                for pin in &sub.args {
                    let known = cell.inputs.iter().chain(cell.outputs.iter().map(|(output, _)| output)).chain(&cell.other_pins);
                    if known.into_iter().any(|other| other == pin) {
                        bail!("cell {name} declares pin {pin} twice, again at line {}", sub.line);
                    }
                    let (direction, line) = sub.attribute("direction").with_context(|| format!("cell {name} pin {pin} at line {} has no direction", sub.line))?;
                    let function = sub.attribute("function");
                    match direction {
                        "input" => cell.inputs.push(pin.clone()),
                        "output" => {
                            let (function, at) = function.with_context(|| format!("cell {name} output pin {pin} at line {} has no function", sub.line))?;
                            cell.outputs.push((pin.clone(), function.to_string()));
                            functions.push((pin.clone(), function.to_string(), at));
                        }
                        "inout" | "internal" => cell.other_pins.push(pin.clone()),
                        _ => bail!("cell {name} pin {pin} has direction \"{direction}\" at line {line}, which is not input, output, inout or internal"),
                    }
                    for timing in sub.groups.iter().filter(|timing| timing.kind == "timing") {
                        let (pins, _) = timing.attribute("related_pin").with_context(|| format!("cell {name} pin {pin} has a timing group without related_pin at line {}", timing.line))?;
                        for input in pins.split_whitespace() {
                            related.push((input.to_string(), pin.clone(), timing.line));
                        }
                    }
                }
            }
            _ => {}
        }
    }
    if cell.outputs.is_empty() {
        bail!("cell {name} at line {} has no output pin", group.line);
    }

    // related pins
    let pins: BTreeSet<&String> = cell.inputs.iter().chain(&cell.other_pins).chain(cell.outputs.iter().map(|(output, _)| output)).collect();
    for (input, output, line) in related {
        if !pins.contains(&input) {
            bail!("cell {name} pin {output} has a timing group at line {line} related to {input}, which is no pin of the cell");
        }
        cell.timed.insert((input, output));
    }

    // Check that every function parses and names only known signals
    let signals: BTreeSet<&String> = cell.inputs.iter().chain(&cell.other_pins).chain(&states).collect();
    for (pin, function, line) in functions {
        let expression = parse(&function).with_context(|| format!("cell {name} pin {pin} has a function at line {line} that does not parse"))?;
        let mut names = BTreeSet::new();
        expression.names(&mut names);
        if let Some(unknown) = names.iter().find(|signal| !signals.contains(signal)) {
            bail!("cell {name} pin {pin} has function \"{function}\" at line {line}, which uses {unknown}, no input of the cell");
        }
    }
    Ok(cell)
}

// Roles

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Inverter,
    Nand2,
    Buffer,
}

impl Role {
    pub const ALL: [Role; 3] = [Role::Inverter, Role::Nand2, Role::Buffer];

    /// Name of the role as a report says it.
    pub fn name(self) -> &'static str {
        match self {
            Role::Inverter => "inverter",
            Role::Nand2 => "two-input NAND",
            Role::Buffer => "buffer",
        }
    }

    fn inputs(self) -> usize {
        match self {
            Role::Inverter | Role::Buffer => 1,
            Role::Nand2 => 2,
        }
    }

    fn output(self, values: &[bool]) -> bool {
        match self {
            Role::Inverter => !values[0],
            Role::Nand2 => !(values[0] && values[1]),
            Role::Buffer => values[0],
        }
    }

    /// Role a cell plays, from the truth table of its function and its timing groups.
    pub fn of(cell: &LibertyCell) -> Result<Option<Role>> {
        let [(output, function)] = cell.outputs.as_slice() else {
            return Ok(None);
        };
        if cell.sequential || cell.dont_use || !cell.other_pins.is_empty() {
            return Ok(None);
        }
        if !cell.inputs.iter().all(|input| cell.timed.contains(&(input.clone(), output.clone()))) {
            return Ok(None);
        }

        // Tabulate the function over every input vector
        let expression = parse(function).with_context(|| format!("cell {} pin {output} has a function that does not parse", cell.name))?;
        let n = cell.inputs.len();
        let mut table = Vec::new();
        for vector in 0..1usize << n {
            let bits: Vec<bool> = (0..n).map(|k| vector >> k & 1 == 1).collect();
            let values = cell.inputs.iter().cloned().zip(bits.iter().copied()).collect();
            let value = expression.value(&values).with_context(|| format!("evaluating function \"{function}\" of cell {} pin {output}", cell.name))?;
            table.push((bits, value));
        }

        // Compare with each role of the same width
        Ok(Role::ALL.into_iter().find(|role| role.inputs() == n && table.iter().all(|(bits, value)| role.output(bits) == *value)))
    }
}

/// Cells found for each role that ABC needs.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Readiness {
    pub inverter: Vec<String>,
    pub nand2: Vec<String>,
    pub buffer: Vec<String>,
}

impl Readiness {
    pub fn cells(&self, role: Role) -> &[String] {
        match role {
            Role::Inverter => &self.inverter,
            Role::Nand2 => &self.nand2,
            Role::Buffer => &self.buffer,
        }
    }

    /// Names of the roles that no cell plays.
    pub fn missing(&self) -> Vec<&'static str> {
        Role::ALL.into_iter().filter(|role| self.cells(*role).is_empty()).map(Role::name).collect()
    }
}

pub fn readiness(cells: &[LibertyCell]) -> Result<Readiness> {
    let mut found = Readiness::default();
    for cell in cells {
        let list = match Role::of(cell)? {
            Some(Role::Inverter) => &mut found.inverter,
            Some(Role::Nand2) => &mut found.nand2,
            Some(Role::Buffer) => &mut found.buffer,
            None => continue,
        };
        list.push(cell.name.clone());
    }
    Ok(found)
}

/// Readiness of a Liberty file, failing when ABC would refuse it.
pub fn check_mappable(path: &Path) -> Result<Readiness> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading Liberty file {}", path.display()))?;
    let cells = read_cells(&text).with_context(|| format!("reading the cells of {}", path.display()))?;
    let found = readiness(&cells).with_context(|| format!("finding the cell roles of {}", path.display()))?;

    match refusal(&found) {
        None => Ok(found),
        Some(why) => Err(anyhow!("{} cannot be mapped by ABC because it {why}", path.display())),
    }
}

/// Why ABC would refuse a library with these roles, naming every missing role, or None when none is missing.
pub fn refusal(found: &Readiness) -> Option<String> {
    let absent: Vec<String> = found.missing().into_iter().map(|name| format!("no {name}")).collect();
    let list = match absent.as_slice() {
        [] => return None,
        [only] => only.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    };
    Some(format!("holds {list} with timing arcs"))
}
