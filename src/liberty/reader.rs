// Liberty tokens and group tree

use anyhow::{Context, Result, bail};

// Tokens

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn show(token: &Token) -> String {
    match token {
        Token::Word(word) => format!("'{word}'"),
        Token::Text(text) => format!("the string \"{text}\""),
        Token::Mark(mark) => format!("'{mark}'"),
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

/// Tokens of a text with the line of each.
#[derive(Debug)]
struct Tokens {
    list: Vec<(Token, usize)>,
    /// Line of a backslash that ends the text.
    dangling: Option<usize>,
}

fn tokenize(text: &str) -> Result<Tokens> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut dangling = None;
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
            let length = continuation(&chars[i..]).with_context(|| format!("line {line}: backslash not at the end of a line"))?;
            if i + length == chars.len() && chars[i + length - 1] != '\n' {
                dangling = Some(line);
            }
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
    Ok(Tokens { list: tokens, dangling })
}

// Groups

/// A Liberty group with its attributes and the groups inside it.
#[derive(Debug, Default)]
pub(crate) struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    /// Simple attributes with the line of each.
    pub simple: Vec<(String, String, usize)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    /// Value and line of the first simple attribute of that name.
    pub fn attribute(&self, name: &str) -> Option<(&str, usize)> {
        self.simple.iter().find(|(key, _, _)| key == name).map(|(_, value, line)| (value.as_str(), *line))
    }

    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attribute(name).map(|(value, _)| value)
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(key, _)| key == name).map(|(_, args)| args.as_slice())
    }

    /// First group of that kind whose first argument is name.
    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.kind == kind && group.args.first().map(String::as_str) == Some(name))
    }

    pub fn title(&self) -> String {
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

/// Group tree of a Liberty text, under a nameless top group.
pub(crate) fn parse_groups(text: &str) -> Result<Group> {
    let Tokens { list: tokens, dangling } = tokenize(text)?;
    let end = tokens.last().map_or(1, |(_, line)| *line);
    let mut stack = vec![Group::default()];
    let mut i = 0;
    while i < tokens.len() {
        let (token, line) = &tokens[i];
        let name = match token {
            Token::Mark('}') => {
                if stack.len() == 1 {
                    bail!("line {line}: '}}' closes a group that was never opened");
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
            other => bail!("line {line}: expected an attribute or group name, found {}", show(other)),
        };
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
                    bail!("line {line}: attribute {name} has no value");
                }
                stack.last_mut().context("group stack is empty")?.simple.push((name, value.join(" "), *line));
            }

            // Take a group or a complex attribute
            Some((Token::Mark('('), _)) => {
                i += 2;
                let mut args = Vec::new();
                loop {
                    match tokens.get(i) {
                        None => bail!("line {end}: unexpected end of input in the arguments of {name} opened at line {line}, {}", open_groups(&stack)),
                        Some((Token::Mark(')'), _)) => break,
                        Some((Token::Mark(','), _)) => {}
                        Some((Token::Word(arg) | Token::Text(arg), _)) => args.push(arg.clone()),
                        Some((other, at)) => bail!("line {at}: unexpected {} in the arguments of {name} opened at line {line}", show(other)),
                    }
                    i += 1;
                }
                i += 1;
                if let Some((Token::Mark('{'), _)) = tokens.get(i) {
                    stack.push(Group { kind: name, args, line: *line, ..Group::default() });
                    i += 1;
                } else {
                    stack.last_mut().context("group stack is empty")?.complex.push((name, args));
                }
            }
            Some((other, at)) => bail!("line {at}: expected ':' or '(' after {name}, found {}", show(other)),
            None => bail!("line {line}: unexpected end of input after {name}, {}", open_groups(&stack)),
        }
    }
    if stack.len() > 1 {
        bail!("line {end}: missing '}}' because the text ends before every group is closed, {}", open_groups(&stack));
    }

    // Refuse a backslash at the very end only here, so that a text cut inside a group names the open groups instead.
    if let Some(line) = dangling {
        bail!("line {line}: backslash at the end of the text continues no line");
    }
    stack.pop().context("group stack is empty")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected an error"))
    }

    fn word(text: &str) -> Token {
        Token::Word(text.to_string())
    }

    #[test]
    fn a_slash_or_a_star_outside_a_comment_stays_in_its_word() {
        // x : a*b/c ; y : /d ; is eight tokens on one line: only a slash followed by a star opens a comment
        println!("tokenize: a*b/c and /d are words, and /* */ around them is a comment");
        let Tokens { list: tokens, .. } = tokenize("x : a*b/c ; y : /d ; /* a*b */").unwrap();
        let expected = vec![
            (word("x"), 1),
            (Token::Mark(':'), 1),
            (word("a*b/c"), 1),
            (Token::Mark(';'), 1),
            (word("y"), 1),
            (Token::Mark(':'), 1),
            (word("/d"), 1),
            (Token::Mark(';'), 1),
        ];
        assert_eq!(tokens, expected);
    }

    #[test]
    fn a_word_ends_where_a_comment_follows_it_directly() {
        // abc/*x*/ ; is the word abc and a semicolon: the slash that opens the comment ends the word
        println!("tokenize: abc/*x*/ ends its word before the comment");
        let Tokens { list: tokens, .. } = tokenize("abc/*x*/ ;").unwrap();
        assert_eq!(tokens, vec![(word("abc"), 1), (Token::Mark(';'), 1)]);

        // A slash after a star is no comment, so a*/d stays one word
        let Tokens { list: tokens, .. } = tokenize("a*/d ;").unwrap();
        assert_eq!(tokens, vec![(word("a*/d"), 1), (Token::Mark(';'), 1)]);
    }

    #[test]
    fn escaped_quote_stays_in_its_string() {
        // when : "A\"B"; is four tokens, and the string keeps the backslash and the quote
        println!("tokenize: an escaped quote neither ends the string nor loses its backslash");
        let Tokens { list: tokens, dangling } = tokenize("when : \"A\\\"B\";").unwrap();
        let expected = vec![(word("when"), 1), (Token::Mark(':'), 1), (Token::Text("A\\\"B".to_string()), 1), (Token::Mark(';'), 1)];
        assert_eq!(tokens, expected);
        assert_eq!(dangling, None);

        // A backslash that ends the text leaves the string open
        println!("tokenize: a string whose backslash ends the text is never closed");
        for text in ["when : \"A\\", "when : \"A\\  "] {
            let message = error_of(tokenize(text));
            println!("  {text:?} gives {message}");
            assert!(message.contains("string opened at line 1 is never closed"), "{message}");
        }
    }

    #[test]
    fn continued_line_inside_a_string() {
        // "0.1, \<newline> 0.2" drops the backslash and the newline and keeps both blanks
        println!("tokenize: a continuation inside a string is dropped and the next token is on line 2");
        let tokens = tokenize("\"0.1, \\\n 0.2\" x").unwrap();
        assert_eq!(tokens.list, vec![(Token::Text("0.1,  0.2".to_string()), 1), (word("x"), 2)]);
    }

    #[test]
    fn group_tree() {
        println!("parse_groups: attributes, complex attributes and groups with their lines");
        let text = "library (lib) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n  cell (inv) {\n    area : 2\n    pin (A) { direction : input; }\n  }\n}\n";
        let top = parse_groups(text).unwrap();
        let library = top.group("library", "lib").unwrap();
        assert_eq!(library.attribute("time_unit"), Some(("1ns", 2)));
        assert_eq!(library.complex("capacitive_load_unit"), Some(&["1".to_string(), "pf".to_string()][..]));
        let cell = library.group("cell", "inv").unwrap();
        assert_eq!(cell.title(), "cell (inv) at line 4");

        // A value that ends at the end of its line needs no semicolon
        assert_eq!(cell.simple("area"), Some("2"));
        assert_eq!(cell.group("pin", "A").unwrap().attribute("direction"), Some(("input", 6)));
    }

    #[test]
    fn garbled_texts_name_the_line() {
        println!("parse_groups: each garbled text fails with its line");
        let cases = [
            ("library (x) {\n  cell (a) {\n    pin (A) {\n", "line 3: missing '}' because the text ends before every group is closed, inside pin (A) at line 3, within cell (a) at line 2 and library (x) at line 1"),
            ("library (x) {\n}\n}\n", "line 3: '}' closes a group that was never opened"),
            ("library (x) {\n  values ( \\\n", "line 2: unexpected end of input in the arguments of values opened at line 2, inside library (x) at line 1"),
            ("library (x) {\n  area", "line 2: unexpected end of input after area, inside library (x) at line 1"),
            ("library (x) {\n  area : ;\n}", "line 2: attribute area has no value"),
            ("library (x) {\n  area = 1;\n}", "line 2: expected ':' or '(' after area, found '='"),
            ("library (x) {\n  \"area\" : 1;\n}", "line 2: expected an attribute or group name, found the string \"area\""),
            ("library (x, {) {\n}", "line 1: unexpected '{' in the arguments of library opened at line 1"),
            ("library (x) {\n}\n\\", "line 3: backslash at the end of the text continues no line"),
            ("library (x) {\n  area : 1; \\ 2\n}", "line 2: backslash not at the end of a line"),
            ("library (x) {\n/* open\n}", "the comment opened at line 2 is never closed"),
        ];
        for (text, expected) in cases {
            let message = error_of(parse_groups(text));
            println!("  {message}");
            assert_eq!(message, expected);
        }
    }
}
