// Liberty reading and writing

use std::fmt::Write as _;

use anyhow::{Context, Result, anyhow, bail, ensure};
use serde::{Deserialize, Serialize};

use crate::table::{Grid, KINDS, Table};

/// Units, thresholds and slew derate of a Liberty library.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitHeader {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

impl KitHeader {
    fn thresholds(&self) -> [(&'static str, f64); 9] {
        [
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            (
                "slew_lower_threshold_pct_rise",
                self.slew_lower_threshold_pct_rise,
            ),
            (
                "slew_lower_threshold_pct_fall",
                self.slew_lower_threshold_pct_fall,
            ),
            (
                "slew_upper_threshold_pct_rise",
                self.slew_upper_threshold_pct_rise,
            ),
            (
                "slew_upper_threshold_pct_fall",
                self.slew_upper_threshold_pct_fall,
            ),
            ("slew_derate_from_library", self.slew_derate_from_library),
        ]
    }
}

/// One combinational arc of an output pin.
#[derive(Clone, Debug, PartialEq)]
pub struct LibArc {
    pub related_pin: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    /// Four tables in KINDS order.
    pub tables: Vec<Table>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibPin {
    pub name: String,
    /// "input" or "output".
    pub direction: String,
    pub function: Option<String>,
    /// Input capacitances in pF.
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub arcs: Vec<LibArc>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibCell {
    pub name: String,
    pub area: f64,
    pub pins: Vec<LibPin>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    /// Lines of the leading comment.
    pub comment: Vec<String>,
    pub header: KitHeader,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub cells: Vec<LibCell>,
}

// Tokens

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Symbol(char),
}

fn show(token: &Token) -> String {
    match token {
        Token::Word(w) => w.clone(),
        Token::Text(t) => format!("\"{t}\""),
        Token::Symbol(c) => format!("'{c}'"),
    }
}

/// Length of a line continuation at the start of bytes, if there is one.
fn continuation(bytes: &[u8]) -> Option<usize> {
    let mut k = 1;
    while k < bytes.len() && (bytes[k] == b' ' || bytes[k] == b'\t' || bytes[k] == b'\r') {
        k += 1;
    }
    (bytes.get(k) == Some(&b'\n')).then_some(k + 1)
}

fn tokenize(text: &str) -> Result<Vec<(Token, usize)>> {
    let bytes = text.as_bytes();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < bytes.len() {
        let c = bytes[i];

        // skip whitespace
        if c.is_ascii_whitespace() {
            if c == b'\n' {
                line += 1;
            }
            i += 1;
            continue;
        }

        // skip comment
        if bytes[i..].starts_with(b"/*") {
            let start = line;
            let end = text[i + 2..]
                .find("*/")
                .ok_or_else(|| anyhow!("line {start}: unterminated comment"))?;
            line += text[i..i + 2 + end].matches('\n').count();
            i += end + 4;
            continue;
        }

        // skip line continuation
        if c == b'\\' {
            let length = continuation(&bytes[i..])
                .ok_or_else(|| anyhow!("line {line}: backslash not at the end of a line"))?;
            line += 1;
            i += length;
            continue;
        }

        // quoted string
        if c == b'"' {
            let start = line;
            let mut value = String::new();
            let mut k = i + 1;
            loop {
                let rest = &text[k..];
                let stop = rest
                    .find(['"', '\\'])
                    .ok_or_else(|| anyhow!("line {start}: unterminated string"))?;
                value.push_str(&rest[..stop]);
                line += rest[..stop].matches('\n').count();
                k += stop;
                if bytes[k] == b'"' {
                    break;
                }

                // Drop a continuation inside a string, and keep any other escape as written.
                if let Some(length) = continuation(&bytes[k..]) {
                    line += 1;
                    k += length;
                } else {
                    value.push('\\');
                    k += 1;
                }
            }
            tokens.push((Token::Text(value), start));
            i = k + 1;
            continue;
        }

        // symbol
        if b"(){}:;,".contains(&c) {
            tokens.push((Token::Symbol(c as char), line));
            i += 1;
            continue;
        }

        // word
        let mut k = i;
        while k < bytes.len()
            && !bytes[k].is_ascii_whitespace()
            && !b"(){}:;,\"\\".contains(&bytes[k])
            && !bytes[k..].starts_with(b"/*")
        {
            k += 1;
        }
        tokens.push((Token::Word(text[i..k].to_string()), line));
        i = k;
    }
    Ok(tokens)
}

// Groups

#[derive(Debug, Default)]
struct Group {
    kind: String,
    args: Vec<String>,
    simple: Vec<(String, String)>,
    complex: Vec<(String, Vec<String>)>,
    groups: Vec<Group>,
}

impl Group {
    fn simple(&self, name: &str) -> Option<&str> {
        self.simple
            .iter()
            .find(|(k, _)| k == name)
            .map(|(_, v)| v.as_str())
    }

    fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex
            .iter()
            .find(|(k, _)| k == name)
            .map(|(_, v)| v.as_slice())
    }

    fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups
            .iter()
            .find(|g| g.kind == kind && g.args.first().map(String::as_str) == Some(name))
    }
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    pos: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.pos).map(|(t, _)| t)
    }

    fn line(&self) -> usize {
        let last = self.tokens.last().map_or(1, |(_, l)| *l);
        self.tokens.get(self.pos).map_or(last, |(_, l)| *l)
    }

    fn next(&mut self) -> Result<Token> {
        let line = self.line();
        let (token, _) = self
            .tokens
            .get(self.pos)
            .ok_or_else(|| anyhow!("line {line}: unexpected end of input"))?;
        self.pos += 1;
        Ok(token.clone())
    }

    fn body(&mut self, group: &mut Group, nested: bool) -> Result<()> {
        loop {
            match self.peek() {
                None if nested => {
                    bail!("line {}: missing '}}' of {} group", self.line(), group.kind)
                }
                None => return Ok(()),
                Some(Token::Symbol('}')) if nested => {
                    self.pos += 1;
                    return Ok(());
                }
                Some(Token::Symbol('}')) => bail!("line {}: unbalanced '}}'", self.line()),
                Some(Token::Symbol(';')) => self.pos += 1,
                _ => self.statement(group)?,
            }
        }
    }

    fn statement(&mut self, group: &mut Group) -> Result<()> {
        let line = self.line();
        let name = match self.next()? {
            Token::Word(w) => w,
            other => bail!("line {line}: expected a name, found {}", show(&other)),
        };
        match self.next()? {
            Token::Symbol(':') => {
                let mut value = Vec::new();
                loop {
                    match self.next()? {
                        Token::Symbol(';') => break,
                        Token::Word(w) | Token::Text(w) => value.push(w),
                        other => bail!("line {line}: unexpected {} in {name}", show(&other)),
                    }
                }
                group.simple.push((name, value.join(" ")));
            }
            Token::Symbol('(') => {
                let args = self.arguments(&name)?;
                if self.peek() == Some(&Token::Symbol('{')) {
                    self.pos += 1;
                    let mut child = Group {
                        kind: name,
                        args,
                        ..Group::default()
                    };
                    self.body(&mut child, true)?;
                    group.groups.push(child);
                } else {
                    if self.peek() == Some(&Token::Symbol(';')) {
                        self.pos += 1;
                    }
                    group.complex.push((name, args));
                }
            }
            other => bail!(
                "line {line}: expected ':' or '(' after {name}, found {}",
                show(&other)
            ),
        }
        Ok(())
    }

    fn arguments(&mut self, name: &str) -> Result<Vec<String>> {
        let line = self.line();
        let mut args = Vec::new();
        loop {
            match self.next()? {
                Token::Symbol(')') => return Ok(args),
                Token::Symbol(',') => {}
                Token::Word(w) | Token::Text(w) => args.push(w),
                other => bail!("line {line}: unexpected {} in {name} (...)", show(&other)),
            }
        }
    }
}

fn parse_library(text: &str) -> Result<Group> {
    let mut parser = Parser {
        tokens: tokenize(text)?,
        pos: 0,
    };
    let mut top = Group::default();
    parser.body(&mut top, false)?;
    let mut libraries = top.groups.into_iter().filter(|g| g.kind == "library");
    let library = libraries
        .next()
        .ok_or_else(|| anyhow!("no library group found"))?;
    ensure!(
        libraries.next().is_none(),
        "more than one library group found"
    );
    Ok(library)
}

// Reading

pub fn read_header(text: &str) -> Result<KitHeader> {
    let library = parse_library(text)?;
    let name = library.args.first().cloned().unwrap_or_default();

    // attribute readers
    let text_of = |key: &str| -> Result<String> {
        library
            .simple(key)
            .map(str::to_string)
            .ok_or_else(|| anyhow!("library {name} has no {key}"))
    };
    let number = |key: &str| -> Result<f64> {
        let value = text_of(key)?;
        value
            .parse::<f64>()
            .ok()
            .filter(|x| x.is_finite())
            .ok_or_else(|| anyhow!("library {name} has {key} '{value}', which is not a number"))
    };

    // capacitive load unit
    let load = library
        .complex("capacitive_load_unit")
        .ok_or_else(|| anyhow!("library {name} has no capacitive_load_unit"))?;
    let capacitive_load_unit = match load {
        [scale, unit] => match scale.parse::<f64>() {
            Ok(x) if x.is_finite() => (x, unit.clone()),
            _ => bail!(
                "library {name} has capacitive_load_unit scale '{scale}', which is not a number"
            ),
        },
        _ => bail!(
            "library {name} has capacitive_load_unit with {} arguments, not 2",
            load.len()
        ),
    };

    Ok(KitHeader {
        time_unit: text_of("time_unit")?,
        voltage_unit: text_of("voltage_unit")?,
        current_unit: text_of("current_unit")?,
        leakage_power_unit: text_of("leakage_power_unit")?,
        pulling_resistance_unit: text_of("pulling_resistance_unit")?,
        capacitive_load_unit,
        input_threshold_pct_rise: number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: number("slew_derate_from_library")?,
    })
}

fn parse_index(args: &[String]) -> Result<Vec<f64>> {
    let joined = args.join(",");
    let index = joined
        .split([',', ' ', '\t', '\n', '\r'])
        .filter(|s| !s.is_empty())
        .map(|s| {
            s.parse::<f64>()
                .ok()
                .filter(|x| x.is_finite())
                .ok_or_else(|| anyhow!("index value '{s}' is not a number"))
        })
        .collect::<Result<Vec<f64>>>()?;
    ensure!(!index.is_empty(), "empty index");
    Ok(index)
}

/// Index of a table, from the table itself or else from its template.
fn table_index(library: &Group, table: &Group, key: &str) -> Result<Vec<f64>> {
    if let Some(args) = table.complex(key) {
        return parse_index(args);
    }
    let template = table.args.first().map(String::as_str).unwrap_or("");
    let args = library
        .group("lu_table_template", template)
        .and_then(|t| t.complex(key))
        .ok_or_else(|| {
            anyhow!(
                "{} table has no {key} and its template {template} has none",
                table.kind
            )
        })?;
    parse_index(args)
}

fn collect_grids(library: &Group, group: &Group, grids: &mut Vec<Grid>) -> Result<()> {
    for child in &group.groups {
        if child.kind != "timing" {
            collect_grids(library, child, grids)?;
            continue;
        }
        for table in child
            .groups
            .iter()
            .filter(|t| KINDS.contains(&t.kind.as_str()))
        {
            grids.push(Grid {
                slews: table_index(library, table, "index_1")?,
                loads: table_index(library, table, "index_2")?,
            });
        }
    }
    Ok(())
}

pub fn read_cell_grid(text: &str, cell: &str) -> Result<Grid> {
    let library = parse_library(text)?;
    let group = library
        .group("cell", cell)
        .ok_or_else(|| anyhow!("cell {cell} not found in library"))?;

    // gather timing tables
    let mut grids = Vec::new();
    collect_grids(&library, group, &mut grids).with_context(|| format!("cell {cell}"))?;
    let first = grids
        .first()
        .ok_or_else(|| anyhow!("cell {cell} has no cell_rise, cell_fall or transition table"))?;

    // check agreement
    ensure!(
        grids.iter().all(|g| g == first),
        "cell {cell} has timing tables on different index grids"
    );
    Ok(first.clone())
}

pub fn lef_area(lef: &str, cell: &str) -> Result<f64> {
    let words: Vec<&str> = lef
        .lines()
        .flat_map(|line| line.split('#').next().unwrap_or("").split_whitespace())
        .collect();

    // macro body
    let start = words
        .windows(2)
        .position(|w| w[0] == "MACRO" && w[1] == cell)
        .ok_or_else(|| anyhow!("LEF has no MACRO {cell}"))?;
    let body = &words[start + 2..];
    let end = body
        .windows(2)
        .position(|w| w[0] == "END" && w[1] == cell)
        .ok_or_else(|| anyhow!("LEF MACRO {cell} has no END {cell}"))?;
    let body = &body[..end];

    // size statement
    let at = body
        .iter()
        .position(|w| *w == "SIZE")
        .ok_or_else(|| anyhow!("LEF MACRO {cell} has no SIZE"))?;
    let [width, "BY", height, ";"] = body.get(at + 1..at + 5).unwrap_or_default() else {
        bail!("LEF MACRO {cell} has a malformed SIZE statement");
    };
    let size = |s: &str| -> Result<f64> {
        s.parse::<f64>()
            .ok()
            .filter(|x| x.is_finite() && *x > 0.0)
            .ok_or_else(|| {
                anyhow!("LEF MACRO {cell} has SIZE value '{s}', which is not a positive number")
            })
    };
    Ok(size(width)? * size(height)?)
}

pub fn check_units(h: &KitHeader) -> Result<()> {
    ensure!(
        h.time_unit == "1ns",
        "time_unit is {}, Ebcor needs 1ns",
        h.time_unit
    );
    ensure!(
        h.voltage_unit == "1V",
        "voltage_unit is {}, Ebcor needs 1V",
        h.voltage_unit
    );
    let (scale, unit) = &h.capacitive_load_unit;
    ensure!(
        *scale == 1.0 && unit.eq_ignore_ascii_case("pf"),
        "capacitive_load_unit is ({scale}, {unit}), Ebcor needs (1, pf)"
    );

    // Drive both edges with one ramp, which needs one slew span for rise and fall
    ensure!(
        h.slew_lower_threshold_pct_rise == h.slew_lower_threshold_pct_fall && h.slew_upper_threshold_pct_rise == h.slew_upper_threshold_pct_fall,
        "slew thresholds differ between rise ({}/{}) and fall ({}/{}), and Ebcor drives both edges with one ramp",
        h.slew_lower_threshold_pct_rise,
        h.slew_upper_threshold_pct_rise,
        h.slew_lower_threshold_pct_fall,
        h.slew_upper_threshold_pct_fall
    );

    // Write table slews as measured, which needs no derate
    ensure!(h.slew_derate_from_library == 1.0, "slew_derate_from_library is {}, Ebcor needs 1", h.slew_derate_from_library);
    Ok(())
}

// Writing

/// Formats a number in plain decimal with seven significant digits.
fn number(x: f64) -> String {
    if x == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{:.6e}", x.abs());
    let (mantissa, exponent) = scientific.split_once('e').unwrap_or((&scientific, "0"));
    let digits: String = mantissa.chars().filter(char::is_ascii_digit).collect();
    let point = exponent.parse::<i32>().unwrap_or(0) + 1;

    // place the decimal point
    let mut text = if point <= 0 {
        format!("0.{}{digits}", "0".repeat(point.unsigned_abs() as usize))
    } else if point as usize >= digits.len() {
        format!("{digits}{}", "0".repeat(point as usize - digits.len()))
    } else {
        format!(
            "{}.{}",
            &digits[..point as usize],
            &digits[point as usize..]
        )
    };
    if text.contains('.') {
        text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    }
    if x < 0.0 { format!("-{text}") } else { text }
}

fn finite(what: &str, x: f64) -> Result<()> {
    ensure!(x.is_finite(), "{what} is {x}");
    Ok(())
}

fn check_name(what: &str, name: &str) -> Result<()> {
    ensure!(
        !name.is_empty()
            && name
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || "_[].".contains(c)),
        "{what} name '{name}' is not a plain Liberty name"
    );
    Ok(())
}

fn check_text(what: &str, text: &str) -> Result<()> {
    ensure!(
        !text.is_empty() && !text.contains(['"', '\\', '\n']),
        "{what} '{text}' cannot go in a quoted Liberty string"
    );
    Ok(())
}

fn index_line(values: &[f64]) -> String {
    values
        .iter()
        .map(|&x| number(x))
        .collect::<Vec<_>>()
        .join(", ")
}

fn template_name(table: &Table) -> String {
    format!(
        "delay_template_{}x{}",
        table.grid.slews.len(),
        table.grid.loads.len()
    )
}

fn check_table(kind: &str, table: &Table) -> Result<()> {
    let grid = &table.grid;
    ensure!(
        !grid.slews.is_empty() && !grid.loads.is_empty(),
        "{kind} has an empty grid"
    );
    for &x in grid.slews.iter().chain(&grid.loads) {
        finite(&format!("{kind} index value"), x)?;
    }
    ensure!(
        table.values.len() == grid.slews.len()
            && table.values.iter().all(|row| row.len() == grid.loads.len()),
        "{kind} values do not match its {}x{} grid",
        grid.slews.len(),
        grid.loads.len()
    );
    for &x in table.values.iter().flatten() {
        finite(&format!("{kind} value"), x)?;
    }
    Ok(())
}

fn check_cell(cell: &LibCell) -> Result<()> {
    check_name("cell", &cell.name)?;
    ensure!(
        cell.area.is_finite() && cell.area >= 0.0,
        "area is {}",
        cell.area
    );
    for pin in &cell.pins {
        check_name("pin", &pin.name)?;
        match pin.direction.as_str() {
            "input" => {
                let (Some(rise), Some(fall)) = (pin.rise_capacitance, pin.fall_capacitance) else {
                    bail!(
                        "input pin {} needs both rise_capacitance and fall_capacitance",
                        pin.name
                    );
                };
                finite(&format!("pin {} rise_capacitance", pin.name), rise)?;
                finite(&format!("pin {} fall_capacitance", pin.name), fall)?;
                ensure!(
                    pin.arcs.is_empty(),
                    "input pin {} has timing arcs",
                    pin.name
                );
            }
            "output" => {
                let function = pin
                    .function
                    .as_deref()
                    .ok_or_else(|| anyhow!("output pin {} has no function", pin.name))?;
                check_text(&format!("pin {} function", pin.name), function)?;
            }
            other => bail!(
                "pin {} has direction '{other}', not input or output",
                pin.name
            ),
        }
        for arc in &pin.arcs {
            let what = format!("pin {} arc from {}", pin.name, arc.related_pin);
            check_name(&what, &arc.related_pin)?;
            ensure!(
                ["positive_unate", "negative_unate", "non_unate"]
                    .contains(&arc.timing_sense.as_str()),
                "{what} has timing_sense '{}'",
                arc.timing_sense
            );
            for text in arc.when.iter().chain(&arc.sdf_cond) {
                check_text(&format!("{what} condition"), text)?;
            }
            ensure!(
                arc.tables.len() == 4,
                "{what} has {} tables, not 4",
                arc.tables.len()
            );
            for (kind, table) in KINDS.iter().zip(&arc.tables) {
                check_table(&format!("{what} {kind}"), table)?;
            }
        }
    }
    Ok(())
}

fn write_table(out: &mut String, kind: &str, table: &Table) {
    let pad = "        ";
    let _ = writeln!(out, "{pad}{kind} ({}) {{", template_name(table));
    let _ = writeln!(
        out,
        "{pad}  index_1 (\"{}\");",
        index_line(&table.grid.slews)
    );
    let _ = writeln!(
        out,
        "{pad}  index_2 (\"{}\");",
        index_line(&table.grid.loads)
    );
    let _ = writeln!(out, "{pad}  values ( \\");
    for (i, row) in table.values.iter().enumerate() {
        let separator = if i + 1 < table.values.len() { "," } else { "" };
        let _ = writeln!(out, "{pad}    \"{}\"{separator} \\", index_line(row));
    }
    let _ = writeln!(out, "{pad}  );");
    let _ = writeln!(out, "{pad}}}");
}

fn write_pin(out: &mut String, pin: &LibPin) {
    let _ = writeln!(out, "    pin ({}) {{", pin.name);
    let _ = writeln!(out, "      direction : {};", pin.direction);

    // input capacitance
    if let (Some(rise), Some(fall), "input") = (
        pin.rise_capacitance,
        pin.fall_capacitance,
        pin.direction.as_str(),
    ) {
        let _ = writeln!(out, "      capacitance : {};", number(0.5 * (rise + fall)));
        let _ = writeln!(out, "      rise_capacitance : {};", number(rise));
        let _ = writeln!(out, "      fall_capacitance : {};", number(fall));
    }

    // output function and arcs
    if let (Some(function), "output") = (&pin.function, pin.direction.as_str()) {
        let _ = writeln!(out, "      function : \"{function}\";");
    }
    for arc in &pin.arcs {
        let _ = writeln!(out, "      timing () {{");
        let _ = writeln!(out, "        related_pin : \"{}\";", arc.related_pin);
        let _ = writeln!(out, "        timing_sense : {};", arc.timing_sense);
        let _ = writeln!(out, "        timing_type : combinational;");
        if let Some(when) = &arc.when {
            let _ = writeln!(out, "        when : \"{when}\";");
        }
        if let Some(sdf_cond) = &arc.sdf_cond {
            let _ = writeln!(out, "        sdf_cond : \"{sdf_cond}\";");
        }
        for (kind, table) in KINDS.iter().zip(&arc.tables) {
            write_table(out, kind, table);
        }
        let _ = writeln!(out, "      }}");
    }
    let _ = writeln!(out, "    }}");
}

pub fn write_liberty(lib: &Library) -> Result<String> {
    let h = &lib.header;

    // check library
    check_name("library", &lib.name)?;
    for line in &lib.comment {
        ensure!(
            !line.contains("*/") && !line.contains('\n'),
            "comment line '{line}' cannot go in a comment"
        );
    }
    for (key, x) in h.thresholds() {
        finite(key, x)?;
    }
    finite("capacitive_load_unit scale", h.capacitive_load_unit.0)?;
    finite("process", lib.process)?;
    finite("voltage", lib.voltage)?;
    finite("temperature", lib.temperature)?;
    for cell in &lib.cells {
        check_cell(cell).with_context(|| format!("cell {}", cell.name))?;
    }

    // leading comment
    let mut out = String::from("/*\n");
    for line in &lib.comment {
        let _ = writeln!(out, "  {line}");
    }
    out.push_str("*/\n\n");

    // units and thresholds
    let _ = writeln!(out, "library ({}) {{", lib.name);
    out.push_str("  delay_model : table_lookup;\n");
    for (key, value) in [
        ("time_unit", &h.time_unit),
        ("voltage_unit", &h.voltage_unit),
        ("current_unit", &h.current_unit),
        ("leakage_power_unit", &h.leakage_power_unit),
        ("pulling_resistance_unit", &h.pulling_resistance_unit),
    ] {
        check_text(key, value)?;
        let _ = writeln!(out, "  {key} : \"{value}\";");
    }
    check_name("capacitive_load_unit", &h.capacitive_load_unit.1)?;
    let _ = writeln!(
        out,
        "  capacitive_load_unit ({},{});",
        number(h.capacitive_load_unit.0),
        h.capacitive_load_unit.1
    );
    for (key, x) in h.thresholds() {
        let _ = writeln!(out, "  {key} : {};", number(x));
    }

    // operating conditions
    let _ = writeln!(out, "  nom_process : {};", number(lib.process));
    let _ = writeln!(out, "  nom_voltage : {};", number(lib.voltage));
    let _ = writeln!(out, "  nom_temperature : {};", number(lib.temperature));
    let _ = writeln!(out, "  operating_conditions ({}) {{", lib.name);
    let _ = writeln!(out, "    process : {};", number(lib.process));
    let _ = writeln!(out, "    voltage : {};", number(lib.voltage));
    let _ = writeln!(out, "    temperature : {};", number(lib.temperature));
    out.push_str("  }\n");
    let _ = writeln!(out, "  default_operating_conditions : {};", lib.name);

    // table templates
    let tables = lib
        .cells
        .iter()
        .flat_map(|c| &c.pins)
        .flat_map(|p| &p.arcs)
        .flat_map(|a| &a.tables);
    let mut templates: Vec<&Table> = Vec::new();
    for table in tables {
        if !templates
            .iter()
            .any(|t| template_name(t) == template_name(table))
        {
            templates.push(table);
        }
    }
    for table in templates {
        let _ = writeln!(out, "  lu_table_template ({}) {{", template_name(table));
        out.push_str("    variable_1 : input_net_transition;\n");
        out.push_str("    variable_2 : total_output_net_capacitance;\n");
        let _ = writeln!(out, "    index_1 (\"{}\");", index_line(&table.grid.slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", index_line(&table.grid.loads));
        out.push_str("  }\n");
    }

    // cells
    for cell in &lib.cells {
        let _ = writeln!(out, "  cell ({}) {{", cell.name);
        let _ = writeln!(out, "    area : {};", number(cell.area));
        for pin in &cell.pins {
            write_pin(&mut out, pin);
        }
        out.push_str("  }\n");
    }
    out.push_str("}\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    const STDCELL: &str = "libs.ref/sg13g2_stdcell";
    const TYP: &str = "lib/sg13g2_stdcell_typ_1p20V_25C.lib";
    const LEF: &str = "lef/sg13g2_stdcell.lef";

    fn kit_text(kit: &str, file: &str) -> Result<String> {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let path = Path::new(&pdk_root).join(kit).join(STDCELL).join(file);
        std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read kit {kit} file {}", path.display()))
    }

    fn case_text(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected an error"))
    }

    // Reading

    #[test]
    fn kit_header() {
        let header = read_header(&kit_text("ihp-sg13g2", TYP).unwrap()).unwrap();
        println!("kit header {header:?}");
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.voltage_unit, "1V");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        for x in [
            header.input_threshold_pct_rise,
            header.input_threshold_pct_fall,
            header.output_threshold_pct_rise,
            header.output_threshold_pct_fall,
        ] {
            assert_eq!(x, 50.0);
        }
        assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
        assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(header.slew_derate_from_library, 1.0);
        check_units(&header).unwrap();
    }

    #[test]
    fn header_without_threshold() {
        let message = error_of(read_header(&case_text("header_missing_threshold.lib")));
        println!("missing threshold: {message}");
        assert!(message.contains("output_threshold_pct_fall"), "{message}");
    }

    #[test]
    fn small_library() {
        let text = case_text("small.lib");

        // header with comments and quoted unit
        let header = read_header(&text).unwrap();
        assert_eq!(header.capacitive_load_unit, (1.0, "pF".to_string()));
        assert_eq!(header.input_threshold_pct_rise, 60.0);
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert!(error_of(check_units(&header)).contains("rise (30/70) and fall (10/90)"));

        // grid with continuation and template
        let grid = read_cell_grid(&text, "tiny_inv").unwrap();
        assert_eq!(
            grid,
            Grid {
                slews: vec![0.01, 0.1, 1.0],
                loads: vec![0.002, 0.05]
            }
        );

        // disagreeing grids and no timing
        let message = error_of(read_cell_grid(&text, "mixed_grids"));
        println!("mixed grids: {message}");
        assert!(message.contains("mixed_grids"), "{message}");
        let message = error_of(read_cell_grid(&text, "no_timing"));
        println!("no timing: {message}");
        assert!(message.contains("no_timing"), "{message}");
    }

    #[test]
    fn kit_cell_grid() {
        let text = kit_text("ihp-sg13g2", TYP).unwrap();
        let grid = read_cell_grid(&text, "sg13g2_inv_2").unwrap();
        assert_eq!(
            grid.slews,
            vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
        );
        assert_eq!(
            grid.loads,
            vec![0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
        );
        for cell in ["sg13g2_nand2_1", "sg13g2_buf_8"] {
            let grid = read_cell_grid(&text, cell).unwrap();
            println!("{cell} grid {}x{}", grid.slews.len(), grid.loads.len());
        }
        let message = error_of(read_cell_grid(&text, "sg13g2_nocell_1"));
        println!("missing cell: {message}");
        assert!(message.contains("sg13g2_nocell_1"), "{message}");
    }

    #[test]
    fn wrong_kit() {
        let message = error_of(kit_text("nokit", TYP));
        println!("wrong kit: {message}");
        assert!(
            message.contains("nokit") && message.contains(TYP),
            "{message}"
        );
    }

    #[test]
    fn kit_lef_area() {
        let lef = kit_text("ihp-sg13g2", LEF).unwrap();
        let area = lef_area(&lef, "sg13g2_inv_2").unwrap();
        assert!((area - 1.92 * 3.78).abs() < 1e-12, "{area}");
        let message = error_of(lef_area(&lef, "sg13g2_nocell_1"));
        println!("missing macro: {message}");
        assert!(message.contains("sg13g2_nocell_1"), "{message}");
        assert!(lef_area("MACRO cell_a\n  CLASS CORE ;\nEND cell_a\n", "cell_a").is_err());
    }

    #[test]
    fn garbled() {
        let text = case_text("garbled.lib");
        let message = error_of(read_cell_grid(&text, "broken"));
        println!("garbled: {message}");
        assert!(message.contains("missing '}'"), "{message}");
        assert!(read_header("library (x) { time_unit : \"1ns\"; } }").is_err());
        assert!(read_header("library (x) { time_unit : \"1ns; }").is_err());
        assert!(read_header("/* open comment library (x) { }").is_err());
    }

    #[test]
    fn text_that_ends_early() {
        // End inside a word and after a backslash
        let message = error_of(read_header("library (x) { time_unit"));
        assert!(message.contains("unexpected end of input"), "{message}");
        let message = error_of(read_header("library (x) { time_unit : \"1ns\"; } \\"));
        assert!(message.contains("backslash"), "{message}");
        let message = error_of(read_header("library (x) { time_unit : \"1ns\"; } \\  "));
        assert!(message.contains("backslash"), "{message}");
    }

    #[test]
    fn lines_counted_through_a_comment() {
        // The comment opens on line 3 and closes on line 5, so the stray ':' is on line 6
        let message = error_of(read_header("\n\n/* one\n two\n*/\nlibrary (x) { : }"));
        assert!(message.starts_with("line 6:"), "{message}");
    }

    #[test]
    fn picosecond_units() {
        let mut header = read_header(&case_text("small.lib")).unwrap();
        header.time_unit = "1ps".to_string();
        let message = error_of(check_units(&header));
        println!("picoseconds: {message}");
        assert!(message.contains("1ps"), "{message}");
    }

    #[test]
    fn slew_thresholds_must_agree_between_edges() {
        let mut header = read_header(&case_text("small.lib")).unwrap();
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) = (20.0, 80.0);
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) = (20.0, 80.0);
        header.slew_derate_from_library = 1.0;
        check_units(&header).unwrap();

        header.slew_upper_threshold_pct_fall = 70.0;
        let message = error_of(check_units(&header));
        println!("fall slew threshold of 70%: {message}");
        assert!(message.contains("rise (20/80) and fall (20/70)"), "{message}");

        header.slew_upper_threshold_pct_fall = 80.0;
        header.slew_derate_from_library = 0.5;
        let message = error_of(check_units(&header));
        println!("slew derate of 0.5: {message}");
        assert!(message.contains("slew_derate_from_library is 0.5"), "{message}");
    }

    // Writing

    fn sample_header() -> KitHeader {
        KitHeader {
            time_unit: "1ns".to_string(),
            voltage_unit: "1V".to_string(),
            current_unit: "1uA".to_string(),
            leakage_power_unit: "1pW".to_string(),
            pulling_resistance_unit: "1kohm".to_string(),
            capacitive_load_unit: (1.0, "pf".to_string()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
        }
    }

    /// Plausible linear table, intrinsic plus slew and load terms.
    fn sample_table(intrinsic: f64, slope: f64, resistance: f64) -> Table {
        let grid = Grid {
            slews: vec![0.02, 0.2, 1.0],
            loads: vec![0.001, 0.05, 0.2],
        };
        let values = grid
            .slews
            .iter()
            .map(|s| {
                grid.loads
                    .iter()
                    .map(|c| intrinsic + slope * s + resistance * c)
                    .collect()
            })
            .collect();
        Table { grid, values }
    }

    fn sample_arc(related_pin: &str, when: Option<&str>) -> LibArc {
        LibArc {
            related_pin: related_pin.to_string(),
            timing_sense: "negative_unate".to_string(),
            when: when.map(str::to_string),
            sdf_cond: when.map(|w| format!("{w} == 1'b1")),
            tables: vec![
                sample_table(0.012, 0.21, 2.9),
                sample_table(0.010, 0.18, 2.1),
                sample_table(0.008, 0.35, 5.6),
                sample_table(0.007, 0.30, 4.2),
            ],
        }
    }

    fn input_pin(name: &str, rise: f64, fall: f64) -> LibPin {
        LibPin {
            name: name.to_string(),
            direction: "input".to_string(),
            function: None,
            rise_capacitance: Some(rise),
            fall_capacitance: Some(fall),
            arcs: Vec::new(),
        }
    }

    fn sample_library() -> Library {
        let output = |function: &str, arcs: Vec<LibArc>| LibPin {
            name: "Y".to_string(),
            direction: "output".to_string(),
            function: Some(function.to_string()),
            rise_capacitance: None,
            fall_capacitance: None,
            arcs,
        };
        Library {
            name: "ebcor_sample".to_string(),
            comment: vec![
                "Generated by ebcor test".to_string(),
                "run sample, flags none".to_string(),
            ],
            header: sample_header(),
            process: 1.0,
            voltage: 1.2,
            temperature: 25.0,
            cells: vec![
                LibCell {
                    name: "sample_inv".to_string(),
                    area: 1.92 * 3.78,
                    pins: vec![
                        input_pin("A", 0.00281, 0.00267),
                        output("!A", vec![sample_arc("A", None)]),
                    ],
                },
                LibCell {
                    name: "sample_nand2".to_string(),
                    area: 2.4 * 3.78,
                    pins: vec![
                        input_pin("A", 0.00293, 0.00284),
                        input_pin("B", 0.00310, 0.00286),
                        output(
                            "!(A&B)",
                            vec![sample_arc("A", Some("B")), sample_arc("B", Some("A"))],
                        ),
                    ],
                },
            ],
        }
    }

    #[test]
    fn number_format() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(0.0186), "0.0186");
        assert_eq!(number(-1.5e-4), "-0.00015");
        assert_eq!(number(0.1 + 0.2), "0.3");
        assert_eq!(number(1234567.89), "1234568");
        assert_eq!(number(0.012345678), "0.01234568");
    }

    #[test]
    fn written_library_reads_back() {
        let text = write_liberty(&sample_library()).unwrap();
        assert!(text.starts_with("/*\n  Generated by ebcor test\n"));
        assert_eq!(read_header(&text).unwrap(), sample_header());
        let grid = read_cell_grid(&text, "sample_nand2").unwrap();
        assert_eq!(grid, sample_table(0.0, 0.0, 0.0).grid);
        assert!(text.contains("lu_table_template (delay_template_3x3)"));
        assert!(text.contains("capacitance : 0.00274;"));
    }

    #[test]
    fn one_template_for_each_grid_size() {
        // Twelve 3x3 tables share one template
        let mut library = sample_library();
        let text = write_liberty(&library).unwrap();
        assert_eq!(text.matches("lu_table_template (").count(), 1);

        // A 2x3 arc adds a second
        for table in &mut library.cells[1].pins[2].arcs[1].tables {
            table.grid.slews.truncate(2);
            table.values.truncate(2);
        }
        let text = write_liberty(&library).unwrap();
        assert_eq!(text.matches("lu_table_template (delay_template_3x3)").count(), 1);
        assert_eq!(text.matches("lu_table_template (delay_template_2x3)").count(), 1);
        assert_eq!(text.matches("lu_table_template (").count(), 2);
    }

    type Change = fn(&mut Library);

    #[test]
    fn write_rejects_bad_input() {
        let cases: Vec<(&str, Change)> = vec![
            ("is NaN", |l| {
                l.cells[0].pins[1].arcs[0].tables[2].values[1][1] = f64::NAN
            }),
            ("is inf", |l| {
                l.cells[1].pins[2].arcs[1].tables[0].grid.loads[2] = f64::INFINITY
            }),
            ("do not match", |l| {
                l.cells[0].pins[1].arcs[0].tables[1].values[2].truncate(2)
            }),
            ("3 tables", |l| {
                l.cells[0].pins[1].arcs[0].tables.truncate(3)
            }),
            ("fall_capacitance", |l| {
                l.cells[1].pins[1].fall_capacitance = None
            }),
            ("no function", |l| l.cells[1].pins[2].function = None),
            ("area is -1", |l| l.cells[0].area = -1.0),
            ("area is NaN", |l| l.cells[0].area = f64::NAN),
            ("voltage is NaN", |l| l.voltage = f64::NAN),
        ];
        for (expected, change) in cases {
            let mut library = sample_library();
            change(&mut library);
            let message = error_of(write_liberty(&library));
            println!("rejected: {message}");
            assert!(message.contains(expected), "{message}");
        }
    }

    /// Runs a tool and fails on a nonzero exit or any warning or error line.
    fn run_clean(tool: &str, command: &mut Command) -> String {
        let output = command
            .output()
            .unwrap_or_else(|e| panic!("cannot run {tool}, it must be on PATH: {e}"));
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        println!("{tool} printed:\n{text}");
        assert!(
            output.status.success(),
            "{tool} exited with {}",
            output.status
        );
        for line in text.lines() {
            let lower = line.to_lowercase();
            assert!(
                !lower.contains("warning") && !lower.contains("error"),
                "{tool}: {line}"
            );
        }
        text
    }

    #[test]
    fn tools_read_written_library() {
        let directory = tempfile::tempdir().unwrap();
        let file: PathBuf = directory.path().join("ebcor_sample.lib");
        std::fs::write(&file, write_liberty(&sample_library()).unwrap()).unwrap();
        println!("wrote {}", file.display());

        // OpenSTA
        let script = directory.path().join("read.tcl");
        let check = "puts \"loaded [get_name [get_lib_cells ebcor_sample/sample_nand2]]\"";
        std::fs::write(
            &script,
            format!("read_liberty {}\n{check}\nexit\n", file.display()),
        )
        .unwrap();
        let text = run_clean(
            "sta",
            Command::new("sta")
                .arg("-no_init")
                .arg("-no_splash")
                .arg(&script),
        );
        assert!(
            text.contains("loaded sample_nand2"),
            "sta did not load sample_nand2"
        );

        // Yosys
        let text = run_clean(
            "yosys",
            Command::new("yosys")
                .env("TMPDIR", "/tmp")
                .arg("-p")
                .arg(format!("read_liberty -lib {}", file.display())),
        );
        assert!(
            text.contains("Imported 2 cell types"),
            "yosys did not load both cells"
        );
    }
}
