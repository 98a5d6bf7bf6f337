// Mapping readiness of a written library

use anyhow::{Context, Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet};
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

// Tokens

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn show(token: &Token) -> String {
    match token {
        Token::Word(word) => format!("`{word}`"),
        Token::Text(text) => format!("the string \"{text}\""),
        Token::Mark(mark) => format!("`{mark}`"),
    }
}

/// Length of a backslash, trailing blanks and the newline that ends a continued line.
fn continuation(chars: &[char]) -> Option<usize> {
    let mut k = 1;
    while matches!(chars.get(k), Some(' ' | '\t' | '\r')) {
        k += 1;
    }

    // Let a text cut right after a backslash end there, so that the open groups are reported.
    let ends = chars.get(k).is_none_or(|c| *c == '\n');
    (chars.first() == Some(&'\\') && ends).then_some((k + 1).min(chars.len()))
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];

        // blanks and continued lines
        if c == '\n' {
            line += 1;
            i += 1;
            continue;
        }
        if c.is_whitespace() {
            i += 1;
            continue;
        }
        if c == '\\' {
            let length = continuation(&chars[i..]).with_context(|| format!("line {line} has a backslash that does not end the line"))?;
            line += 1;
            i += length;
            continue;
        }

        // comment
        if c == '/' && chars.get(i + 1) == Some(&'*') {
            let start = line;
            i += 2;
            while !(chars.get(i) == Some(&'*') && chars.get(i + 1) == Some(&'/')) {
                match chars.get(i) {
                    None => bail!("the comment opened at line {start} is never closed"),
                    Some('\n') => line += 1,
                    _ => {}
                }
                i += 1;
            }
            i += 2;
            continue;
        }

        // quoted string
        if c == '"' {
            let start = line;
            let mut value = String::new();
            i += 1;
            loop {
                match chars.get(i) {
                    None => bail!("the string opened at line {start} is never closed"),
                    Some('"') => break,
                    Some('\\') => {
                        if let Some(length) = continuation(&chars[i..]) {
                            line += 1;
                            i += length;
                            continue;
                        }

                        // Keep any other escape as written, so that \" does not end the string.
                        value.push('\\');
                        if let Some(next) = chars.get(i + 1) {
                            value.push(*next);
                            line += usize::from(*next == '\n');
                        }
                        i += 2;
                        continue;
                    }
                    Some(other) => {
                        line += usize::from(*other == '\n');
                        value.push(*other);
                    }
                }
                i += 1;
            }
            tokens.push((Token::Text(value), start));
            i += 1;
            continue;
        }

        // mark
        if "(){}:;,".contains(c) {
            tokens.push((Token::Mark(c), line));
            i += 1;
            continue;
        }

        // word
        let start = i;
        let ends_word = |k: usize| match chars.get(k) {
            None => true,
            Some('/') => chars.get(k + 1) == Some(&'*'),
            Some(c) => c.is_whitespace() || "(){}:;,\"\\".contains(*c),
        };
        while !ends_word(i) {
            i += 1;
        }
        tokens.push((Token::Word(chars[start..i].iter().collect()), line));
    }
    Ok(tokens)
}

// Groups

#[derive(Debug, Default)]
struct Group {
    kind: String,
    args: Vec<String>,
    line: usize,
    /// Simple attributes with the line of each.
    attributes: Vec<(String, String, usize)>,
    groups: Vec<Group>,
}

impl Group {
    fn attribute(&self, name: &str) -> Option<(&str, usize)> {
        self.attributes.iter().find(|(key, _, _)| key == name).map(|(_, value, line)| (value.as_str(), *line))
    }

    fn title(&self) -> String {
        format!("{} ({}) at line {}", self.kind, self.args.join(", "), self.line)
    }
}

/// The groups still open, innermost first, for a message about a text that ends too soon.
fn open_groups(stack: &[Group]) -> String {
    let titles: Vec<String> = stack[1..].iter().rev().map(Group::title).collect();
    match titles.as_slice() {
        [] => "at the top level".to_string(),
        [only] => format!("inside {only}"),
        [innermost, only] => format!("inside {innermost}, within {only}"),
        [innermost, outer @ .., last] => format!("inside {innermost}, within {} and {last}", outer.join(", ")),
    }
}

fn parse_groups(text: &str) -> Result<Group> {
    let tokens = tokens(text)?;
    let mut stack = vec![Group::default()];
    let mut i = 0;
    while i < tokens.len() {
        let (token, line) = &tokens[i];
        let name = match token {
            Token::Mark('}') => {
                if stack.len() == 1 {
                    bail!("line {line} closes a group that was never opened");
                }
                let group = stack.pop().context("group stack is empty")?;
                stack.last_mut().context("group stack is empty")?.groups.push(group);
                i += 1;
                continue;
            }
            Token::Mark(';') => {
                i += 1;
                continue;
            }
            Token::Word(name) => name.clone(),
            other => bail!("line {line} has {} where an attribute or group name was expected", show(other)),
        };
        let group = stack.last_mut().context("group stack is empty")?;
        match tokens.get(i + 1) {
            // Take a simple attribute, whose value may end at a semicolon, a brace or the end of its line.
            Some((Token::Mark(':'), _)) => {
                i += 2;
                let mut value = Vec::new();
                let mut last = *line;
                while let Some((token, at)) = tokens.get(i) {
                    match token {
                        Token::Word(word) | Token::Text(word) if value.is_empty() || *at == last => {
                            value.push(word.clone());
                            last = *at;
                            i += 1;
                        }
                        Token::Mark(';') => {
                            i += 1;
                            break;
                        }
                        _ => break,
                    }
                }
                if value.is_empty() {
                    bail!("line {line} has attribute {name} without a value");
                }
                group.attributes.push((name, value.join(" "), *line));
            }

            // Take a group or a complex attribute
            Some((Token::Mark('('), _)) => {
                i += 2;
                let mut args = Vec::new();
                loop {
                    match tokens.get(i) {
                        None => bail!("the text ends inside the arguments of {name} opened at line {line}, {}", open_groups(&stack)),
                        Some((Token::Mark(')'), _)) => break,
                        Some((Token::Mark(','), _)) => {}
                        Some((Token::Word(arg) | Token::Text(arg), _)) => args.push(arg.clone()),
                        Some((other, at)) => bail!("line {at} has {} inside the arguments of {name} opened at line {line}", show(other)),
                    }
                    i += 1;
                }
                i += 1;
                if let Some((Token::Mark('{'), _)) = tokens.get(i) {
                    stack.push(Group { kind: name, args, line: *line, ..Group::default() });
                    i += 1;
                }
            }
            Some((other, at)) => bail!("line {at} has {} after {name} where `:` or `(` was expected", show(other)),
            None => bail!("the text ends after {name} at line {line}, {}", open_groups(&stack)),
        }
    }
    if stack.len() > 1 {
        bail!("the text ends before every group is closed, {}", open_groups(&stack));
    }
    stack.pop().context("group stack is empty")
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

// Functions

#[derive(Clone, Debug, PartialEq)]
enum Expression {
    Constant(bool),
    Signal(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
}

impl Expression {
    fn names(&self, names: &mut BTreeSet<String>) {
        match self {
            Expression::Constant(_) => {}
            Expression::Signal(name) => {
                names.insert(name.clone());
            }
            Expression::Not(inner) => inner.names(names),
            Expression::And(left, right) | Expression::Xor(left, right) | Expression::Or(left, right) => {
                left.names(names);
                right.names(names);
            }
        }
    }

    fn value(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expression::Constant(constant) => *constant,
            Expression::Signal(name) => *values.get(name).with_context(|| format!("{name} has no value"))?,
            Expression::Not(inner) => !inner.value(values)?,
            Expression::And(left, right) => left.value(values)? && right.value(values)?,
            Expression::Xor(left, right) => left.value(values)? ^ right.value(values)?,
            Expression::Or(left, right) => left.value(values)? || right.value(values)?,
        })
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Symbol {
    Name(String),
    Constant(bool),
    Operator(char),
}

/// Symbols of a function with the 1-based position of each.
fn symbols(function: &str) -> Result<Vec<(Symbol, usize)>> {
    let chars: Vec<char> = function.chars().collect();
    let mut symbols = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() {
            i += 1;
        } else if "!'&*^|+()".contains(c) {
            symbols.push((Symbol::Operator(c), i + 1));
            i += 1;
        } else if c.is_alphanumeric() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_alphanumeric() || "_[]".contains(chars[i])) {
                i += 1;
            }
            let word: String = chars[start..i].iter().collect();
            let symbol = match word.as_str() {
                "0" => Symbol::Constant(false),
                "1" => Symbol::Constant(true),
                _ if c.is_ascii_digit() => bail!("function \"{function}\" has {word} at position {}, which is neither a pin name nor the constant 0 or 1", start + 1),
                _ => Symbol::Name(word),
            };
            symbols.push((symbol, start + 1));
        } else {
            bail!("function \"{function}\" has `{c}` at position {}, which is no Liberty operator", i + 1);
        }
    }
    Ok(symbols)
}

// ABC binds & tighter than ^, and so does this parser, although the Liberty manual puts ^ above &.
struct Parser<'a> {
    function: &'a str,
    symbols: Vec<(Symbol, usize)>,
    next: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Symbol> {
        self.symbols.get(self.next).map(|(symbol, _)| symbol)
    }

    fn or(&mut self) -> Result<Expression> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some(Symbol::Operator('|' | '+'))) {
            self.next += 1;
            left = Expression::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expression> {
        let mut left = self.and()?;
        while matches!(self.peek(), Some(Symbol::Operator('^'))) {
            self.next += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    /// Terms joined by & or *, or written side by side.
    fn and(&mut self) -> Result<Expression> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(Symbol::Operator('&' | '*')) => self.next += 1,
                Some(Symbol::Name(_) | Symbol::Constant(_) | Symbol::Operator('(' | '!')) => {}
                _ => return Ok(left),
            }
            left = Expression::And(Box::new(left), Box::new(self.unary()?));
        }
    }

    fn unary(&mut self) -> Result<Expression> {
        if self.peek() == Some(&Symbol::Operator('!')) {
            self.next += 1;
            return Ok(Expression::Not(Box::new(self.unary()?)));
        }
        let mut term = self.primary()?;
        while self.peek() == Some(&Symbol::Operator('\'')) {
            self.next += 1;
            term = Expression::Not(Box::new(term));
        }
        Ok(term)
    }

    fn primary(&mut self) -> Result<Expression> {
        let function = self.function;
        let Some((symbol, position)) = self.symbols.get(self.next).cloned() else {
            bail!("function \"{function}\" ends where a pin name, a constant or `(` was expected");
        };
        self.next += 1;
        match symbol {
            Symbol::Name(name) => Ok(Expression::Signal(name)),
            Symbol::Constant(constant) => Ok(Expression::Constant(constant)),
            Symbol::Operator('(') => {
                let inner = self.or()?;
                match self.symbols.get(self.next) {
                    Some((Symbol::Operator(')'), _)) => {
                        self.next += 1;
                        Ok(inner)
                    }
                    Some((_, at)) => bail!("function \"{function}\" has no `)` at position {at} for the `(` at position {position}"),
                    None => bail!("function \"{function}\" ends before the `(` at position {position} is closed"),
                }
            }
            Symbol::Operator(operator) => bail!("function \"{function}\" has `{operator}` at position {position} where a pin name, a constant or `(` was expected"),
        }
    }
}

fn parse(function: &str) -> Result<Expression> {
    let mut parser = Parser { function, symbols: symbols(function)?, next: 0 };
    if parser.symbols.is_empty() {
        bail!("the function is empty");
    }
    let expression = parser.or()?;
    if let Some((_, position)) = parser.symbols.get(parser.next) {
        bail!("function \"{function}\" has an unexpected `{}` at position {position}", function.chars().nth(position - 1).unwrap_or(' '));
    }
    Ok(expression)
}

/// Value of a Liberty function for the given pin values.
pub fn evaluate(function: &str, values: &BTreeMap<String, bool>) -> Result<bool> {
    parse(function)?.value(values).with_context(|| format!("evaluating function \"{function}\""))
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
