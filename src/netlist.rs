// Gate-level netlists and path sensitisation

use crate::logic::TruthTable;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt;
use std::path::Path;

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

/// One module. Ports are listed bit by bit in declaration order, a bus from the bit written first in its range.
#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Every declared net bit and the net it stands for once assigns are resolved.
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
    /// Net that a declared net bit stands for.
    pub fn net(&self, name: &str) -> Result<&str> {
        self.nets.get(name).map(String::as_str).with_context(|| format!("module {} has no net {name}", self.module))
    }

    /// Value of every declared net bit for the given primary input values.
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

/// SPICE node name of a net, in lowercase and one-to-one over the nets that `parse_verilog` gives.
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

/// Reads a netlist file.
pub fn read_verilog(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading netlist {}", path.display()))?;
    parse_verilog(&text).with_context(|| format!("parsing netlist {}", path.display()))
}

/// Parses one module of structural Verilog as Yosys writes it with `write_verilog -noattr -noexpr`.
pub fn parse_verilog(text: &str) -> Result<Netlist> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    if parser.peek().is_none() {
        bail!("the netlist holds no module");
    }

    // Module header
    let line = parser.line();
    let keyword = parser.word("'module'")?;
    if keyword != "module" {
        bail!("expected 'module' at line {line}, found '{keyword}'");
    }
    let module = parser.word("the module name")?;
    let mut ports = Vec::new();
    if parser.at_symbol('(') {
        parser.next("'('")?;
        while !parser.at_symbol(')') {
            let line = parser.line();
            let port = parser.word("a port name")?;
            if ["input", "output", "inout"].contains(&port.as_str()) {
                bail!("port declarations inside the header of module {module} at line {line} are not supported");
            }
            ports.push(port);
            if !parser.at_symbol(',') {
                break;
            }
            parser.next("','")?;
        }
        parser.symbol(')', "')' closing the port list")?;
    }
    parser.symbol(';', "';' after the module header")?;

    // Module body
    let mut body = Body::default();
    loop {
        let line = parser.line();
        let Some(token) = parser.peek().cloned() else {
            bail!("module {module} ends at line {line} without endmodule");
        };
        let Token::Word(word) = token else {
            bail!("unexpected {token} at line {line}");
        };
        match word.as_str() {
            "endmodule" => {
                parser.next("'endmodule'")?;
                break;
            }
            "module" => bail!("module {module} has no endmodule before the next module at line {line}"),
            "input" | "output" | "wire" => body.declaration(&mut parser)?,
            "assign" => body.assign(&mut parser)?,
            _ if parser.is_instance() => body.instance(&mut parser)?,
            _ => bail!("the statement at line {line} starting with '{word}' is neither a declaration, an assign nor a cell instance"),
        }
    }

    // Refuse anything after the module
    if let Some(token) = parser.peek() {
        let line = parser.line();
        if *token == Token::Word("module".to_string()) {
            bail!("the netlist holds more than one module, a second starts at line {line}");
        }
        bail!("unexpected {token} after endmodule at line {line}");
    }
    body.finish(module, ports)
}

// Tokens

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Number(String),
    Symbol(char),
}

impl fmt::Display for Token {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Token::Word(text) | Token::Number(text) => write!(f, "'{text}'"),
            Token::Symbol(c) => write!(f, "'{c}'"),
        }
    }
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let (mut i, mut line) = (0, 1);
    while i < chars.len() {
        let c = chars[i];

        // Skip white space and comments
        if c == '\n' {
            line += 1;
            i += 1;
            continue;
        }
        if c.is_whitespace() {
            i += 1;
            continue;
        }
        if c == '/' && chars.get(i + 1) == Some(&'/') {
            while i < chars.len() && chars[i] != '\n' {
                i += 1;
            }
            continue;
        }
        if c == '/' && chars.get(i + 1) == Some(&'*') {
            let start = line;
            i += 2;
            loop {
                if i + 1 >= chars.len() {
                    bail!("the comment opened at line {start} is not closed");
                }
                if chars[i] == '*' && chars[i + 1] == '/' {
                    i += 2;
                    break;
                }
                if chars[i] == '\n' {
                    line += 1;
                }
                i += 1;
            }
            continue;
        }

        // Words, numbers and symbols
        if c == '\\' {
            bail!("escaped identifier at line {line} is not supported");
        }
        let start = i;
        if c.is_ascii_alphabetic() || c == '_' {
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            out.push((Token::Word(chars[start..i].iter().collect()), line));
        } else if c.is_ascii_digit() {
            while i < chars.len() && chars[i].is_ascii_digit() {
                i += 1;
            }
            if chars.get(i) == Some(&'\'') {
                i += 1;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                    i += 1;
                }
            }
            out.push((Token::Number(chars[start..i].iter().collect()), line));
        } else if "(),;.[]:=".contains(c) {
            out.push((Token::Symbol(c), line));
            i += 1;
        } else {
            bail!("unexpected character '{c}' at line {line}");
        }
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(1, |token| token.1)
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|token| &token.0)
    }

    fn at_symbol(&self, symbol: char) -> bool {
        self.peek() == Some(&Token::Symbol(symbol))
    }

    /// Whether the next tokens open a cell instance, a cell name, an instance name and '('.
    fn is_instance(&self) -> bool {
        matches!(
            (self.tokens.get(self.at), self.tokens.get(self.at + 1), self.tokens.get(self.at + 2)),
            (Some((Token::Word(_), _)), Some((Token::Word(_), _)), Some((Token::Symbol('('), _)))
        )
    }

    fn next(&mut self, expected: &str) -> Result<Token> {
        let token = self.tokens.get(self.at).with_context(|| format!("the netlist ends at line {} where {expected} was expected", self.line()))?;
        self.at += 1;
        Ok(token.0.clone())
    }

    fn symbol(&mut self, symbol: char, expected: &str) -> Result<()> {
        let line = self.line();
        match self.next(expected)? {
            Token::Symbol(c) if c == symbol => Ok(()),
            other => bail!("expected {expected} at line {line}, found {other}"),
        }
    }

    fn word(&mut self, expected: &str) -> Result<String> {
        let line = self.line();
        match self.next(expected)? {
            Token::Word(word) => Ok(word),
            other => bail!("expected {expected} at line {line}, found {other}"),
        }
    }

    fn number(&mut self, expected: &str) -> Result<i64> {
        let line = self.line();
        match self.next(expected)? {
            Token::Number(text) if !text.contains('\'') => text.parse().with_context(|| format!("number {text} at line {line} is too large")),
            other => bail!("expected {expected} at line {line}, found {other}"),
        }
    }

    fn reference(&mut self) -> Result<Reference> {
        let line = self.line();
        match self.next("a net or a constant")? {
            Token::Number(text) => Ok(Reference::Constant(constant(&text, line)?)),
            Token::Word(name) => {
                let mut index = None;
                if self.at_symbol('[') {
                    self.next("'['")?;
                    index = Some(self.number("a bit index")?);
                    if self.at_symbol(':') {
                        bail!("part select of {name} at line {line} is not supported, only single bits");
                    }
                    self.symbol(']', "']' after a bit index")?;
                }
                Ok(Reference::Net { name, index, line })
            }
            other => bail!("expected a net or a constant at line {line}, found {other}"),
        }
    }
}

fn constant(text: &str, line: usize) -> Result<bool> {
    let value = match text.split_once('\'') {
        Some(("1", digits)) => match digits.to_ascii_lowercase().as_str() {
            "b0" | "h0" | "d0" => Some(false),
            "b1" | "h1" | "d1" => Some(true),
            _ => None,
        },
        _ => None,
    };
    value.with_context(|| format!("constant {text} at line {line} is not supported, only 1'b0 and 1'b1"))
}

// Statements

#[derive(Clone, Debug)]
enum Reference {
    Net { name: String, index: Option<i64>, line: usize },
    Constant(bool),
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Port {
    Input,
    Output,
}

struct Declared {
    range: Option<(i64, i64)>,
    port: Option<Port>,
}

struct RawInstance {
    name: String,
    cell: String,
    pins: Vec<(String, Option<Reference>)>,
    line: usize,
}

#[derive(Default)]
struct Body {
    declared: BTreeMap<String, Declared>,
    order: Vec<String>,
    inputs: Vec<String>,
    outputs: Vec<String>,
    assigns: Vec<(Reference, Reference, usize)>,
    instances: Vec<RawInstance>,
}

impl Body {
    fn declaration(&mut self, parser: &mut Parser) -> Result<()> {
        let line = parser.line();
        let kind = parser.word("a declaration")?;
        let port = match kind.as_str() {
            "input" => Some(Port::Input),
            "output" => Some(Port::Output),
            _ => None,
        };
        if port.is_some() && parser.peek() == Some(&Token::Word("wire".to_string())) {
            parser.next("'wire'")?;
        }

        // Read the range
        let mut range = None;
        if parser.at_symbol('[') {
            parser.next("'['")?;
            let msb = parser.number("the first bit of a range")?;
            parser.symbol(':', "':' in a range")?;
            let lsb = parser.number("the last bit of a range")?;
            parser.symbol(']', "']' closing a range")?;
            range = Some((msb, lsb));
        }

        // Declare each name
        loop {
            let name = parser.word("a net name")?;
            match self.declared.get_mut(&name) {
                Some(existing) => {
                    if existing.range != range {
                        bail!("{kind} {name} at line {line} has another range than its first declaration");
                    }
                    if port.is_some() && existing.port.is_some() {
                        bail!("port {name} is declared a second time at line {line}");
                    }
                    existing.port = existing.port.or(port);
                }
                None => {
                    self.declared.insert(name.clone(), Declared { range, port });
                    self.order.push(name.clone());
                }
            }
            match port {
                Some(Port::Input) => self.inputs.push(name),
                Some(Port::Output) => self.outputs.push(name),
                None => {}
            }
            if !parser.at_symbol(',') {
                break;
            }
            parser.next("','")?;
        }
        parser.symbol(';', "';' ending the declaration")
    }

    fn assign(&mut self, parser: &mut Parser) -> Result<()> {
        let line = parser.line();
        parser.next("'assign'")?;
        let left = parser.reference()?;
        parser.symbol('=', "'=' in the assign")?;
        let right = parser.reference()?;
        parser.symbol(';', "';' ending the assign")?;
        if let Reference::Constant(_) = left {
            bail!("the left side of the assign at line {line} is a constant");
        }
        self.assigns.push((left, right, line));
        Ok(())
    }

    fn instance(&mut self, parser: &mut Parser) -> Result<()> {
        let line = parser.line();
        let cell = parser.word("a cell name")?;
        let name = parser.word("an instance name")?;
        parser.symbol('(', "'(' opening the connections")?;
        let mut pins = Vec::new();
        while !parser.at_symbol(')') {
            if parser.peek().is_some() && !parser.at_symbol('.') {
                bail!("instance {name} at line {} connects a pin by position, only named connections such as .A(net) are supported", parser.line());
            }
            parser.symbol('.', "'.' opening a pin connection")?;
            let pin = parser.word("a pin name")?;
            parser.symbol('(', "'(' after the pin name")?;
            let net = if parser.at_symbol(')') { None } else { Some(parser.reference()?) };
            parser.symbol(')', "')' after the pin's net")?;
            pins.push((pin, net));
            if !parser.at_symbol(',') {
                break;
            }
            parser.next("','")?;
        }
        parser.symbol(')', "')' closing the connections")?;
        parser.symbol(';', "';' ending the instance")?;
        self.instances.push(RawInstance { name, cell, pins, line });
        Ok(())
    }

    /// Bits of a declared net, each bus from the bit written first in its range.
    fn expand(&self, name: &str) -> Vec<String> {
        match self.declared[name].range {
            None => vec![name.to_string()],
            Some((first, last)) => {
                let step = if last >= first { 1 } else { -1 };
                let count = (last - first).abs() + 1;
                (0..count).map(|k| format!("{name}[{}]", first + k * step)).collect()
            }
        }
    }

    fn bits(&self, reference: &Reference) -> Result<Vec<String>> {
        let (name, index, line) = match reference {
            Reference::Constant(value) => return Ok(vec![if *value { HIGH } else { LOW }.to_string()]),
            Reference::Net { name, index, line } => (name, index, line),
        };
        let declared = self.declared.get(name).with_context(|| format!("net {name} at line {line} is not declared"))?;
        match (declared.range, index) {
            (None, None) | (Some(_), None) => Ok(self.expand(name)),
            (None, Some(i)) => bail!("net {name} at line {line} is not a bus, so it has no bit {i}"),
            (Some((first, last)), Some(i)) => {
                if *i < first.min(last) || *i > first.max(last) {
                    bail!("bit {i} at line {line} is outside {name}[{first}:{last}]");
                }
                Ok(vec![format!("{name}[{i}]")])
            }
        }
    }

    fn finish(self, module: String, ports: Vec<String>) -> Result<Netlist> {
        // Check the header against the port declarations
        let mut listed = BTreeSet::new();
        for port in &ports {
            if !listed.insert(port) {
                bail!("port {port} is listed twice in the header of module {module}");
            }
            if self.declared.get(port).and_then(|declared| declared.port).is_none() {
                bail!("port {port} of module {module} has no input or output declaration");
            }
        }
        for name in self.inputs.iter().chain(&self.outputs) {
            if !listed.contains(name) {
                bail!("port {name} is declared but not in the header of module {module}");
            }
        }

        // Number the bits, constants first, then inputs, outputs and wires
        let mut names = vec![LOW.to_string(), HIGH.to_string()];
        let mut rank = vec![(0, 0), (0, 1)];
        for name in &self.order {
            let priority = match self.declared[name].port {
                Some(Port::Input) => 1,
                Some(Port::Output) => 2,
                None => 3,
            };
            for bit in self.expand(name) {
                rank.push((priority, names.len()));
                names.push(bit);
            }
        }
        let ids: BTreeMap<String, usize> = names.iter().enumerate().map(|(id, name)| (name.clone(), id)).collect();
        let mut parent: Vec<usize> = (0..names.len()).collect();

        // Join the aliases of each assign
        for (left, right, line) in &self.assigns {
            let (left, right) = (self.bits(left)?, self.bits(right)?);
            if left.len() != right.len() {
                bail!("the assign at line {line} joins {} bits to {}", left.len(), right.len());
            }
            for (a, b) in left.iter().zip(&right) {
                let (a, b) = (root(&mut parent, ids[a]), root(&mut parent, ids[b]));
                if rank[a] < rank[b] {
                    parent[b] = a;
                } else {
                    parent[a] = b;
                }
            }
            if root(&mut parent, 0) == root(&mut parent, 1) {
                bail!("the assign at line {line} ties 1'b0 to 1'b1");
            }
        }
        let mut resolve = |bit: &str| names[root(&mut parent, ids[bit])].clone();
        let nets: BTreeMap<String, String> = names[2..].iter().map(|bit| (bit.clone(), resolve(bit))).collect();

        // Resolve the instance pins
        let mut instances = Vec::new();
        let mut seen = BTreeSet::new();
        for raw in &self.instances {
            if !seen.insert(raw.name.clone()) {
                bail!("instance {} at line {} has the name of an earlier instance", raw.name, raw.line);
            }
            let mut pins = BTreeMap::new();
            for (pin, reference) in &raw.pins {
                let Some(reference) = reference else { continue };
                let bits = self.bits(reference)?;
                if bits.len() != 1 {
                    bail!("pin {pin} of instance {} at line {} takes one bit, but its net has {}", raw.name, raw.line, bits.len());
                }
                if pins.insert(pin.clone(), resolve(&bits[0])).is_some() {
                    bail!("pin {pin} of instance {} at line {} is connected twice", raw.name, raw.line);
                }
            }
            instances.push(Instance { name: raw.name.clone(), cell: raw.cell.clone(), pins });
        }

        let inputs = self.inputs.iter().flat_map(|name| self.expand(name)).collect();
        let outputs = self.outputs.iter().flat_map(|name| self.expand(name)).collect();
        Ok(Netlist { module, inputs, outputs, nets, instances })
    }
}

fn root(parent: &mut [usize], mut id: usize) -> usize {
    while parent[id] != id {
        parent[id] = parent[parent[id]];
        id = parent[id];
    }
    id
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
