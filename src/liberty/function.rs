// Liberty function expressions

use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};

/// A parsed Liberty function.
#[derive(Clone, Debug, PartialEq)]
pub(crate) enum Expression {
    Constant(bool),
    Signal(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
}

impl Expression {
    /// Adds the signal names of the expression to names.
    pub(crate) fn names(&self, names: &mut BTreeSet<String>) {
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

    pub(crate) fn value(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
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

pub(crate) fn parse(function: &str) -> Result<Expression> {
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
