// Gate-level netlists and path sensitisation

use crate::logic::TruthTable;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet, VecDeque};

/// Net name of a pin tied low.
pub const LOW: &str = "1'b0";

/// Net name of a pin tied high.
pub const HIGH: &str = "1'b1";

/// Vectors of more side inputs than this are not enumerated.
pub const MOST_INPUTS: usize = 16;

/// A cell instance and the net on each connected pin, after aliases are resolved.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: BTreeMap<String, String>,
}

/// One module. Ports are listed bit by bit in port order, a bus from the bit written first in its range.
#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Every named net bit and the net it stands for once aliases are resolved.
    pub nets: BTreeMap<String, String>,
    pub instances: Vec<Instance>,
}

/// One point of a timed path, a port or an instance pin such as `_55_/B`, and its edge.
#[derive(Clone, Debug, PartialEq)]
pub struct PathPin {
    pub pin: String,
    pub rise: bool,
}

/// Outcome of enumerating the other primary inputs of a path.
#[derive(Clone, Debug, PartialEq)]
pub struct Sensitisation {
    /// First vector that switches the path with its side inputs steady. It holds the other inputs only, the start sits at the value before its edge.
    pub vector: Option<BTreeMap<String, bool>>,
    pub tried: usize,
    pub switching: usize,
    pub steady: usize,
}

impl Sensitisation {
    pub fn summary(&self) -> String {
        let vectors = if self.tried == 1 { "vector" } else { "vectors" };
        let switch = if self.switching == 1 { "switches" } else { "switch" };
        let keep = if self.steady == 1 { "keeps" } else { "keep" };
        format!("{} {vectors} tried, {} {switch} the path, {} {keep} its side inputs steady", self.tried, self.switching, self.steady)
    }
}

impl Netlist {
    /// Net that a named net bit stands for.
    pub fn net(&self, name: &str) -> Result<&str> {
        self.nets.get(name).map(String::as_str).with_context(|| format!("module {} has no net {name}", self.module))
    }

    /// Value of every named net bit for the given primary input values.
    pub fn evaluate(&self, logic: &BTreeMap<String, TruthTable>, inputs: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        let plan = Plan::new(self, logic)?;
        for name in inputs.keys() {
            if !self.inputs.contains(name) {
                bail!("{name} is given a value but is not a primary input of module {}", self.module);
            }
        }
        let mut values = Vec::new();
        for port in &self.inputs {
            values.push(*inputs.get(port).with_context(|| format!("no value is given for primary input {port} of module {}", self.module))?);
        }
        let slots = plan.evaluate(&values);
        let mut out = BTreeMap::new();
        for (bit, net) in &self.nets {
            out.insert(bit.clone(), slots[plan.slot(net)?]);
        }
        Ok(out)
    }
}

/// SPICE node name of a net, in lowercase and one-to-one over the nets that `parse_json` gives.
///
/// The constants become vdd and vss. A name of lowercase letters, digits and single underscores stands for itself,
/// unless it is vdd, vss or gnd. Any other name is spelt with `_` as an escape (`__` for an underscore, `_` and the
/// lowercase letter for a capital, `_` and the digits for a bus index) and ends in `__`, which no name of the first
/// kind does. So `a[3]` becomes `a_3__` while `a_3_` stays `a_3_`.
pub fn spice_node(net: &str) -> String {
    match net {
        HIGH => return "vdd".to_string(),
        LOW => return "vss".to_string(),
        _ => {}
    }
    let plain = !net.is_empty()
        && net.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
        && !net.contains("__")
        && !["vdd", "vss", "gnd"].contains(&net);
    if plain {
        return net.to_string();
    }
    let mut out = String::new();
    for c in net.chars() {
        match c {
            '_' => out.push_str("__"),
            'A'..='Z' => {
                out.push('_');
                out.push(c.to_ascii_lowercase());
            }
            '[' => out.push('_'),
            ']' => {}
            _ => out.push(c),
        }
    }
    out.push_str("__");
    out
}

// Evaluation

struct Gate<'a> {
    instance: &'a Instance,
    table: &'a TruthTable,
    inputs: Vec<usize>,
    output: Option<usize>,
}

/// Netlist with each net in a slot and the instances in topological order. Slots 0 and 1 hold the constants.
struct Plan<'a> {
    slots: BTreeMap<&'a str, usize>,
    inputs: Vec<usize>,
    gates: Vec<Gate<'a>>,
}

impl<'a> Plan<'a> {
    fn new(netlist: &'a Netlist, logic: &'a BTreeMap<String, TruthTable>) -> Result<Plan<'a>> {
        // Number the nets
        let mut slots: BTreeMap<&str, usize> = BTreeMap::from([(LOW, 0), (HIGH, 1)]);
        for net in netlist.nets.values() {
            let next = slots.len();
            slots.entry(net.as_str()).or_insert(next);
        }
        let mut names = vec![""; slots.len()];
        for (net, slot) in &slots {
            names[*slot] = *net;
        }
        let mut plan = Plan { slots, inputs: Vec::new(), gates: Vec::new() };

        // Claim each net for its driver
        let mut drivers: Vec<Option<String>> = vec![None; plan.slots.len()];
        drivers[0] = Some(format!("constant {LOW}"));
        drivers[1] = Some(format!("constant {HIGH}"));
        let mut claim = |slot: usize, driver: String| -> Result<()> {
            if let Some(first) = &drivers[slot] {
                bail!("net {} of module {} has two drivers, {first} and {driver}", names[slot], netlist.module);
            }
            drivers[slot] = Some(driver);
            Ok(())
        };
        let mut inputs = Vec::new();
        for port in &netlist.inputs {
            let slot = plan.slot(netlist.net(port)?)?;
            claim(slot, format!("primary input {port}"))?;
            inputs.push(slot);
        }
        let mut gates = Vec::new();
        for instance in &netlist.instances {
            let table = logic
                .get(&instance.cell)
                .with_context(|| format!("instance {} uses cell {}, which has no truth table", instance.name, instance.cell))?;
            if table.rows.len() != 1 << table.inputs.len() {
                bail!("the truth table of cell {} has {} rows for {} inputs", instance.cell, table.rows.len(), table.inputs.len());
            }
            for pin in instance.pins.keys() {
                if !table.inputs.contains(pin) && *pin != table.output {
                    bail!("instance {} connects pin {pin}, which cell {} does not have", instance.name, instance.cell);
                }
            }
            let mut inputs = Vec::new();
            for pin in &table.inputs {
                let net = instance
                    .pins
                    .get(pin)
                    .with_context(|| format!("input pin {pin} of instance {} ({}) is not connected", instance.name, instance.cell))?;
                inputs.push(plan.slot(net)?);
            }
            let output = match instance.pins.get(&table.output) {
                Some(net) => {
                    let slot = plan.slot(net)?;
                    claim(slot, format!("pin {} of instance {}", table.output, instance.name))?;
                    Some(slot)
                }
                None => None,
            };
            gates.push(Gate { instance, table, inputs, output });
        }

        // Check that every net read has a driver
        for gate in &gates {
            for (pin, slot) in gate.table.inputs.iter().zip(&gate.inputs) {
                if drivers[*slot].is_none() {
                    bail!("net {} at pin {pin} of instance {} has no driver", names[*slot], gate.instance.name);
                }
            }
        }
        for port in &netlist.outputs {
            let net = netlist.net(port)?;
            if drivers[plan.slot(net)?].is_none() {
                bail!("primary output {port} of module {} (net {net}) has no driver", netlist.module);
            }
        }

        plan.inputs = inputs;
        plan.gates = order(gates)?;
        Ok(plan)
    }

    fn slot(&self, net: &str) -> Result<usize> {
        self.slots.get(net).copied().with_context(|| format!("net {net} is not declared"))
    }

    /// Value of every slot, the inputs given in the order of the netlist's primary inputs.
    fn evaluate(&self, inputs: &[bool]) -> Vec<bool> {
        let mut values = vec![false; self.slots.len()];
        values[1] = true;
        for (slot, value) in self.inputs.iter().zip(inputs) {
            values[*slot] = *value;
        }
        for gate in &self.gates {
            let row = gate.inputs.iter().fold(0, |row, slot| row << 1 | values[*slot] as usize);
            if let Some(output) = gate.output {
                values[output] = gate.table.rows[row];
            }
        }
        values
    }

    fn gate(&self, instance: &str) -> Option<&Gate<'a>> {
        self.gates.iter().find(|gate| gate.instance.name == instance)
    }
}

/// Gates in topological order, or the instances of one loop.
fn order(gates: Vec<Gate>) -> Result<Vec<Gate>> {
    let mut driver = BTreeMap::new();
    for (g, gate) in gates.iter().enumerate() {
        if let Some(output) = gate.output {
            driver.insert(output, g);
        }
    }
    let sources: Vec<BTreeSet<usize>> = gates.iter().map(|gate| gate.inputs.iter().filter_map(|slot| driver.get(slot).copied()).collect()).collect();
    let mut users = vec![Vec::new(); gates.len()];
    for (g, from) in sources.iter().enumerate() {
        for source in from {
            users[*source].push(g);
        }
    }

    // Take gates whose sources are all placed
    let mut waiting: Vec<usize> = sources.iter().map(BTreeSet::len).collect();
    let mut ready: VecDeque<usize> = (0..gates.len()).filter(|g| waiting[*g] == 0).collect();
    let mut placed = Vec::new();
    while let Some(g) = ready.pop_front() {
        placed.push(g);
        for user in &users[g] {
            waiting[*user] -= 1;
            if waiting[*user] == 0 {
                ready.push_back(*user);
            }
        }
    }

    // Walk back from a gate left over until the walk meets itself
    if placed.len() < gates.len() {
        let left: BTreeSet<usize> = (0..gates.len()).filter(|g| waiting[*g] > 0).collect();
        let mut walk = vec![*left.first().unwrap()];
        loop {
            let last = *walk.last().unwrap();
            let source = *sources[last].iter().find(|s| left.contains(s)).expect("a gate left over waits on another gate left over");
            if let Some(start) = walk.iter().position(|g| *g == source) {
                let mut names: Vec<&str> = walk[start..].iter().rev().map(|g| gates[*g].instance.name.as_str()).collect();
                names.push(names[0]);
                bail!("combinational loop through instances {}", names.join(" to "));
            }
            walk.push(source);
        }
    }

    let mut slots: Vec<Option<Gate>> = gates.into_iter().map(Some).collect();
    Ok(placed.into_iter().map(|g| slots[g].take().unwrap()).collect())
}

// Sensitisation

/// Slots of a path's points and of the side inputs of its instances.
struct Trace {
    start: usize,
    points: Vec<usize>,
    sides: Vec<usize>,
}

fn trace(netlist: &Netlist, plan: &Plan, path: &[PathPin]) -> Result<Trace> {
    if path.len() < 2 || path.len() % 2 == 1 {
        bail!("a path has a start port, an input and an output pin of each instance, and an end port, but this one has {} points", path.len());
    }

    // Start port
    let first = &path[0].pin;
    let start = netlist
        .inputs
        .iter()
        .position(|port| port == first)
        .with_context(|| format!("path start {first} is not a primary input of module {}", netlist.module))?;
    let mut net = netlist.net(first)?;
    let mut points = vec![plan.slot(net)?];
    let mut sides = Vec::new();

    // Instance pins
    for (k, pair) in path[1..path.len() - 1].chunks(2).enumerate() {
        let previous = &path[2 * k].pin;
        let (input, output) = (&pair[0].pin, &pair[1].pin);
        let (name, pin) = input.rsplit_once('/').with_context(|| format!("path point {input} is not an instance pin such as _55_/B"))?;
        let gate = plan.gate(name).with_context(|| format!("path point {input} names instance {name}, which module {} does not have", netlist.module))?;
        let position = gate.table.inputs.iter().position(|p| p == pin).with_context(|| {
            format!("path point {input} is not an input of instance {name}, whose cell {} has inputs {}", gate.instance.cell, gate.table.inputs.join(", "))
        })?;
        let on = gate.instance.pins[pin].as_str();
        if on != net {
            bail!("path point {input} is on net {on}, but the point before it, {previous}, is on net {net}");
        }
        points.push(gate.inputs[position]);
        sides.extend(gate.inputs.iter().enumerate().filter(|(i, _)| *i != position).map(|(_, slot)| *slot));

        let (other, pin) = output.rsplit_once('/').with_context(|| format!("path point {output} is not an instance pin such as _55_/Y"))?;
        if other != name {
            bail!("path point {output} is not on instance {name} of the point before it, {input}");
        }
        if *pin != gate.table.output {
            bail!("path point {output} is not the output of instance {name}, which is pin {} of cell {}", gate.table.output, gate.instance.cell);
        }
        net = gate.instance.pins.get(pin).map(String::as_str).with_context(|| format!("path point {output} is not connected"))?;
        points.push(plan.slot(net)?);
    }

    // End port
    let last = &path[path.len() - 1].pin;
    if !netlist.outputs.contains(last) {
        bail!("path end {last} is not a primary output of module {}", netlist.module);
    }
    let on = netlist.net(last)?;
    if on != net {
        bail!("path end {last} is on net {on}, but the point before it, {}, is on net {net}", path[path.len() - 2].pin);
    }
    points.push(plan.slot(on)?);
    Ok(Trace { start, points, sides })
}

/// Enumerates the other primary inputs, the first as the most significant bit, and counts the vectors that carry the path's edges.
pub fn sensitise(netlist: &Netlist, logic: &BTreeMap<String, TruthTable>, path: &[PathPin]) -> Result<Sensitisation> {
    let plan = Plan::new(netlist, logic)?;
    let trace = trace(netlist, &plan, path)?;
    let others: Vec<usize> = (0..netlist.inputs.len()).filter(|i| *i != trace.start).collect();
    if others.len() > MOST_INPUTS {
        bail!(
            "the path from {} leaves {} other primary inputs in module {}, more than the {MOST_INPUTS} that are enumerated",
            path[0].pin,
            others.len(),
            netlist.module
        );
    }

    let rise = path[0].rise;
    let mut values = vec![false; netlist.inputs.len()];
    let mut out = Sensitisation { vector: None, tried: 0, switching: 0, steady: 0 };
    for vector in 0..1usize << others.len() {
        // Set the other inputs
        for (j, input) in others.iter().enumerate() {
            values[*input] = vector >> (others.len() - 1 - j) & 1 == 1;
        }

        // Evaluate before and after the start's edge
        values[trace.start] = !rise;
        let before = plan.evaluate(&values);
        values[trace.start] = rise;
        let after = plan.evaluate(&values);
        out.tried += 1;

        // Check the edges, then the side inputs
        if !trace.points.iter().zip(path).all(|(slot, point)| before[*slot] != point.rise && after[*slot] == point.rise) {
            continue;
        }
        out.switching += 1;
        if trace.sides.iter().any(|slot| before[*slot] != after[*slot]) {
            continue;
        }
        out.steady += 1;
        if out.vector.is_none() {
            out.vector = Some(others.iter().map(|i| (netlist.inputs[*i].clone(), values[*i])).collect());
        }
    }
    Ok(out)
}
