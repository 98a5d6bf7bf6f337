// Mapping readiness checks

use ebcor::liberty::evaluate;
use ebcor::mapping::{LibertyCell, Readiness, Role, check_mappable, read_cells, readiness};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

fn flight_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/flight/ebcor_flight_1p00V_m55C.lib")
}

fn error_of<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("expected an error"))
}

fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
    pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
}

fn value(function: &str, pairs: &[(&str, bool)]) -> bool {
    evaluate(function, &values(pairs)).unwrap_or_else(|e| panic!("evaluating {function}: {e:#}"))
}

/// One combinational cell with a timing group for each input in `timed`.
fn cell(name: &str, inputs: &[&str], output: &str, function: &str, timed: &[&str]) -> String {
    let mut text = format!("  cell ({name}) {{\n    area : 7.2576;\n");
    for input in inputs {
        text += &format!("    pin ({input}) {{\n      direction : input;\n      capacitance : 0.0066;\n    }}\n");
    }
    text += &format!("    pin ({output}) {{\n      direction : output;\n      function : \"{function}\";\n");
    for input in timed {
        text += &format!(
            "      timing () {{ /* arc from {input} */\n        related_pin : \"{input}\";\n        timing_type : combinational;\n        cell_rise (delay_template_2x2) {{\n          index_1 (\"0.0186, 0.0576\");\n          index_2 (\"0.001, 0.0468\");\n          values ( \\\n            \"0.021, 0.111\", \\\n            \"0.031, 0.122\" \\\n          );\n        }}\n      }}\n"
        );
    }
    text + "    }\n  }\n"
}

fn library(cells: &[String]) -> String {
    let mut text = String::from("/* hand-written library */\nlibrary (hand) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n");
    for cell in cells {
        text += cell;
    }
    text + "}\n"
}

fn inverter() -> String {
    cell("inv", &["A"], "Y", "!A", &["A"])
}

fn nand2() -> String {
    cell("nand", &["A", "B"], "Y", "!(A&B)", &["A", "B"])
}

fn buffer() -> String {
    cell("buf", &["A"], "X", "A", &["A"])
}

fn ready(cells: &[String]) -> Readiness {
    let text = library(cells);
    let cells = read_cells(&text).unwrap_or_else(|e| panic!("reading {text}: {e:#}"));
    readiness(&cells).unwrap()
}

fn write_temporary(directory: &tempfile::TempDir, name: &str, text: &str) -> PathBuf {
    let path = directory.path().join(name);
    std::fs::write(&path, text).unwrap();
    path
}

// Reading

#[test]
fn flight_library() {
    println!("read_cells: the seven cells of the written flight library at 1 V and -55 C");
    let text = std::fs::read_to_string(flight_path()).unwrap();
    let cells = read_cells(&text).unwrap();
    let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(names, ["sg13g2_inv_2", "sg13g2_nand2_1", "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_buf_8"]);
    let find = |name: &str| cells.iter().find(|cell| cell.name == name).unwrap();

    // pins and functions as written
    let nand2 = find("sg13g2_nand2_1");
    assert_eq!(nand2.inputs, ["A", "B"]);
    assert_eq!(nand2.outputs, [("Y".to_string(), "!A|!B".to_string())]);
    let nand3 = find("sg13g2_nand3_1");
    assert_eq!(nand3.inputs, ["B", "C", "A"]);
    let mux = find("sg13g2_mux2_1");
    assert_eq!(mux.outputs, [("X".to_string(), "(A0&!S)|(A1&S)".to_string())]);

    // Count the arcs of xnor2_1, which has only when arcs for A and B
    println!("read_cells: xnor2_1 A and B are timed through their when arcs alone");
    let xnor = find("sg13g2_xnor2_1");
    let pair = |input: &str, output: &str| (input.to_string(), output.to_string());
    assert_eq!(xnor.timed, BTreeSet::from([pair("A", "Y"), pair("B", "Y")]));
    let a21oi = find("sg13g2_a21oi_1");
    assert_eq!(a21oi.timed, BTreeSet::from([pair("A1", "Y"), pair("A2", "Y"), pair("B1", "Y")]));

    // roles
    println!("Role::of: inv_2, nand2_1 and buf_8 play the three roles, the rest none");
    let expected = [
        ("sg13g2_inv_2", Some(Role::Inverter)),
        ("sg13g2_nand2_1", Some(Role::Nand2)),
        ("sg13g2_nand3_1", None),
        ("sg13g2_a21oi_1", None),
        ("sg13g2_xnor2_1", None),
        ("sg13g2_mux2_1", None),
        ("sg13g2_buf_8", Some(Role::Buffer)),
    ];
    for (name, role) in expected {
        assert_eq!(Role::of(find(name)).unwrap(), role, "{name}");
    }
    let found = readiness(&cells).unwrap();
    assert_eq!(found, Readiness { inverter: vec!["sg13g2_inv_2".into()], nand2: vec!["sg13g2_nand2_1".into()], buffer: vec!["sg13g2_buf_8".into()] });
    assert!(found.missing().is_empty());
}

#[test]
fn reader_failures() {
    println!("read_cells: unbalanced braces, a pin without direction and a cell without output fail by name");
    let whole = library(&[inverter()]);
    let open = whole.trim_end().trim_end_matches('}');
    let message = error_of(read_cells(open));
    println!("  {message}");
    assert!(message.contains("ends before every group is closed, inside library (hand) at line 2"), "{message}");

    let message = error_of(read_cells(&(whole.clone() + "}\n")));
    println!("  {message}");
    assert!(message.contains("closes a group that was never opened"), "{message}");

    let no_direction = library(&[inverter().replace("      direction : input;\n", "")]);
    let message = error_of(read_cells(&no_direction));
    println!("  {message}");
    assert!(message.contains("cell inv pin A") && message.contains("no direction"), "{message}");

    let no_output = library(&[inverter().replace("direction : output", "direction : input")]);
    let message = error_of(read_cells(&no_output));
    println!("  {message}");
    assert!(message.contains("cell inv") && message.contains("no output pin"), "{message}");

    let stray = library(&[inverter().replace("area : 7.2576;", "area : 7.2576; \\ 1")]);
    let message = error_of(read_cells(&stray));
    println!("  {message}");
    assert!(message.contains("line 6") && message.contains("backslash"), "{message}");

    let unknown = library(&[cell("nand", &["A", "B"], "Y", "!(A&C)", &["A", "B"])]);
    let message = error_of(read_cells(&unknown));
    println!("  {message}");
    assert!(message.contains("cell nand pin Y") && message.contains("uses C"), "{message}");

    let stranger = library(&[cell("inv", &["A"], "Y", "!A", &["Z"])]);
    let message = error_of(read_cells(&stranger));
    println!("  {message}");
    assert!(message.contains("cell inv pin Y") && message.contains("related to Z"), "{message}");
}

#[test]
fn open_groups_stop_at_the_library() {
    println!("read_cells names the cell and then the library when a text ends inside a cell");
    let whole = library(&[inverter()]);
    let cut = &whole[..whole.find("    pin (A)").unwrap()];
    let message = error_of(read_cells(cut));
    assert!(message.ends_with("inside cell (inv) at line 5, within library (hand) at line 2"), "{message}");
}

#[test]
fn text_without_a_library_fails() {
    println!("read_cells refuses a text of one comment");
    let message = error_of(read_cells("/* nothing */\n"));
    assert!(message.contains("holds no library group"), "{message}");
}

#[test]
fn pin_declared_twice_fails() {
    println!("read_cells refuses an inverter that declares pin A again at line 11");
    let twice = inverter().replace("    pin (Y)", "    pin (A) {\n      direction : input;\n    }\n    pin (Y)");
    let message = error_of(read_cells(&library(&[twice])));
    assert!(message.contains("cell inv declares pin A twice, again at line 11"), "{message}");
}

// Functions

#[test]
fn operators() {
    println!("evaluate: each operator on hand-checked inputs");

    // not, prefix and postfix
    assert!(!value("!A", &[("A", true)]));
    assert!(value("!A", &[("A", false)]));
    assert!(!value("A'", &[("A", true)]));
    assert!(value("A''", &[("A", true)]));
    assert!(!value("(A&B)'", &[("A", true), ("B", true)]));
    assert!(value("!A'", &[("A", true)]));

    // and, written four ways
    for function in ["A&B", "A*B", "A B", "A(B)"] {
        assert!(!value(function, &[("A", true), ("B", false)]), "{function}");
        assert!(value(function, &[("A", true), ("B", true)]), "{function}");
    }

    // or in its two spellings
    for function in ["A|B", "A+B"] {
        assert!(value(function, &[("A", false), ("B", true)]), "{function}");
        assert!(!value(function, &[("A", false), ("B", false)]), "{function}");
    }

    // xor
    assert!(!value("A^B", &[("A", true), ("B", true)]));
    assert!(value("A^B", &[("A", true), ("B", false)]));
    assert!(value("A^B^C", &[("A", true), ("B", true), ("C", true)]));

    // constants
    assert!(value("1", &[]));
    assert!(!value("0", &[]));
    assert!(value("!0", &[]));
    assert!(value("A&1", &[("A", true)]));
    assert!(!value("A|0", &[("A", false)]));
    assert!(value("A|1", &[("A", false)]));
}

#[test]
fn side_by_side_term_may_be_negated() {
    println!("evaluate reads A !B as A & !B, true at A=1 B=0 and false at A=1 B=1");
    assert!(value("A !B", &[("A", true), ("B", false)]));
    assert!(!value("A !B", &[("A", true), ("B", true)]));
}

#[test]
fn precedence() {
    println!("evaluate: ! and ' before &, & before ^, ^ before |");

    // !A&B at A=0 B=0 is (1)&0 = 0, where !(A&B) would give 1
    assert!(!value("!A&B", &[("A", false), ("B", false)]));

    // A B' at A=0 B=0 is 0&1 = 0, where (A B)' would give 1
    assert!(!value("A B'", &[("A", false), ("B", false)]));

    // A|B&C at A=1 B=0 C=0 is 1|(0) = 1, where (A|B)&C would give 0
    assert!(value("A|B&C", &[("A", true), ("B", false), ("C", false)]));
    assert!(value("A+B C", &[("A", true), ("B", false), ("C", false)]));

    // A^B&C at A=1 B=1 C=0 is 1^(0) = 1, where (A^B)&C would give 0
    assert!(value("A^B&C", &[("A", true), ("B", true), ("C", false)]));
    assert!(value("A^B*C", &[("A", true), ("B", true), ("C", false)]));

    // A|B^C at A=1 B=0 C=1 is 1|(1) = 1, where (A|B)^C would give 0
    assert!(value("A|B^C", &[("A", true), ("B", false), ("C", true)]));

    // parentheses override, (A|B)&C at A=1 B=0 C=0 is 0
    assert!(!value("(A|B)&C", &[("A", true), ("B", false), ("C", false)]));
}

#[test]
fn function_errors() {
    println!("evaluate: an unknown pin and syntax errors fail with the function named");
    let both = [("A", true), ("B", true)];
    for (function, part) in [
        ("A&C", "C has no value"),
        ("A & (B", "ends before the `(` at position 5 is closed"),
        ("A&", "ends where a pin name"),
        ("A)", "unexpected `)` at position 2"),
        ("A#B", "`#` at position 2"),
        ("A&2", "2 at position 3"),
        ("", "empty"),
        ("A|&B", "`&` at position 3"),
    ] {
        let message = error_of(evaluate(function, &values(&both)));
        println!("  \"{function}\" gives {message}");
        assert!(message.contains(part), "{function} gave {message}");
    }
}

// Roles

#[test]
fn ready_library() {
    println!("readiness: an inverter, a NAND2 and a buffer make a ready library");
    let found = ready(&[inverter(), nand2(), buffer()]);
    assert_eq!(found, Readiness { inverter: vec!["inv".into()], nand2: vec!["nand".into()], buffer: vec!["buf".into()] });
    assert!(found.missing().is_empty());

    // Spell the same truth tables in other ways and input orders
    println!("readiness: A', (A*B)' over B then A, !A|!B and A&1 count by truth table");
    let found = ready(&[
        cell("inv_post", &["A"], "Y", "A'", &["A"]),
        cell("nand_swapped", &["B", "A"], "Y", "(A*B)'", &["B", "A"]),
        cell("nand_sum", &["A", "B"], "Y", "!A|!B", &["A", "B"]),
        cell("buf_constant", &["A"], "X", "A&1", &["A"]),
    ]);
    assert_eq!(found.inverter, ["inv_post"]);
    assert_eq!(found.nand2, ["nand_swapped", "nand_sum"]);
    assert_eq!(found.buffer, ["buf_constant"]);
}

#[test]
fn missing_roles() {
    println!("readiness: removing each of the three cells reports its role missing");
    assert_eq!(ready(&[nand2(), buffer()]).missing(), ["inverter"]);
    assert_eq!(ready(&[inverter(), buffer()]).missing(), ["two-input NAND"]);
    assert_eq!(ready(&[inverter(), nand2()]).missing(), ["buffer"]);
    assert_eq!(ready(&[]).missing(), ["inverter", "two-input NAND", "buffer"]);
}

#[test]
fn cells_that_do_not_count() {
    // NAND2 with every arc left out, or with only A timed
    println!("readiness: a NAND2 without timing groups, or with B untimed, is no NAND2");
    let untimed = cell("nand", &["A", "B"], "Y", "!(A&B)", &[]);
    assert_eq!(ready(&[inverter(), untimed, buffer()]).missing(), ["two-input NAND"]);
    let half = cell("nand", &["A", "B"], "Y", "!(A&B)", &["A"]);
    assert_eq!(ready(&[inverter(), half, buffer()]).missing(), ["two-input NAND"]);

    // NOR at A=1 B=0 gives 0, NAND gives 1
    println!("readiness: !(A|B) at A=1 B=0 is 0 where NAND2 is 1");
    assert!(!value("!(A|B)", &[("A", true), ("B", false)]));
    let nor = cell("nor", &["A", "B"], "Y", "!(A|B)", &["A", "B"]);
    assert_eq!(ready(&[inverter(), nor, buffer()]).missing(), ["two-input NAND"]);

    // AND2 at A=0 B=0 gives 0, NAND gives 1
    println!("readiness: A&B at A=0 B=0 is 0 where NAND2 is 1");
    let and = cell("and", &["A", "B"], "X", "A&B", &["A", "B"]);
    assert_eq!(ready(&[inverter(), and, buffer()]).missing(), ["two-input NAND"]);

    // X = A over two inputs has the width of no buffer
    println!("readiness: X = A with inputs A and B is no buffer");
    let wide = cell("buf_wide", &["A", "B"], "X", "A", &["A", "B"]);
    assert_eq!(ready(&[inverter(), nand2(), wide]).missing(), ["buffer"]);

    // inverter with its one arc left out
    println!("readiness: !A without a timing group is no inverter");
    let untimed = cell("inv", &["A"], "Y", "!A", &[]);
    assert_eq!(ready(&[untimed, nand2(), buffer()]).missing(), ["inverter"]);

    // dont_use and a second output
    println!("readiness: a dont_use inverter and a NAND2 with a second output do not count");
    let barred = inverter().replace("area : 7.2576;", "area : 7.2576;\n    dont_use : true;");
    let found = ready(&[barred, nand2(), buffer()]);
    assert_eq!(found.missing(), ["inverter"]);
    let cells = read_cells(&library(&[nand2()])).unwrap();
    let mut twin: LibertyCell = cells[0].clone();
    twin.outputs.push(("Z".to_string(), "A&B".to_string()));
    assert_eq!(Role::of(&twin).unwrap(), None);
}

// Files

#[test]
fn mappable_files() {
    println!("check_mappable: the flight library is ready");
    let found = check_mappable(&flight_path()).unwrap();
    assert_eq!(found.nand2, ["sg13g2_nand2_1"]);

    println!("check_mappable: a missing file is named");
    let directory = tempfile::tempdir().unwrap();
    let absent = directory.path().join("ebcor_absent.lib");
    let message = error_of(check_mappable(&absent));
    println!("  {message}");
    assert!(message.contains("ebcor_absent.lib") && message.contains("reading Liberty file"), "{message}");

    println!("check_mappable: every missing role is named with the file");
    let path = write_temporary(&directory, "ebcor_x.lib", &library(&[inverter()]));
    let message = error_of(check_mappable(&path));
    println!("  {message}");
    assert!(message.contains("ebcor_x.lib cannot be mapped by ABC because it holds no two-input NAND and no buffer with timing arcs"), "{message}");
    let path = write_temporary(&directory, "ebcor_empty.lib", &library(&[]));
    let message = error_of(check_mappable(&path));
    assert!(message.contains("holds no inverter, no two-input NAND and no buffer"), "{message}");
}

#[test]
fn truncated_file() {
    let text = std::fs::read_to_string(flight_path()).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let directory = tempfile::tempdir().unwrap();

    // The cell of nand2_1 opens at index n (line n + 1), wherever the templates above it end
    let n = lines.iter().position(|l| l.trim() == "cell (sg13g2_nand2_1) {").expect("the flight library holds nand2_1");
    let line = |index: usize| index + 1;

    // Cut after index n + 5, inside pin A of nand2_1, which opens at index n + 2 and closes at n + 7
    println!("check_mappable: a file cut inside pin A of nand2_1 names the open groups");
    assert_eq!(lines[n + 2].trim(), "pin (A) {");
    assert_eq!(lines[n + 7].trim(), "}");
    let path = write_temporary(&directory, "cut_pin.lib", &lines[..n + 6].join("\n"));
    let message = error_of(check_mappable(&path));
    println!("  {message}");
    assert!(message.contains("cut_pin.lib"), "{message}");
    let open = format!("pin (A) at line {}", line(n + 2));
    let cell = format!("cell (sg13g2_nand2_1) at line {}", line(n));
    assert!(message.contains(&open) && message.contains(&cell), "{message}");

    // Cut after index n + 47, inside the values of the first nand2_1 arc and right after a backslash
    println!("check_mappable: a file cut inside a values table of nand2_1 names the table and the cell");
    assert!(lines[n + 47].ends_with('\\'), "{}", lines[n + 47]);
    let path = write_temporary(&directory, "cut_values.lib", &lines[..n + 48].join("\n"));
    let message = error_of(check_mappable(&path));
    println!("  {message}");
    assert!(message.contains("cut_values.lib") && message.contains("values") && message.contains(&cell), "{message}");

    // Cut in the middle of the quoted row at index n + 45
    println!("check_mappable: a file cut inside a quoted row names the line of the open string");
    assert!(lines[n + 45].trim_start().starts_with('"'), "{}", lines[n + 45]);
    let mut cut = lines[..n + 45].join("\n");
    cut += "\n";
    cut += &lines[n + 45][..30];
    let path = write_temporary(&directory, "cut_string.lib", &cut);
    let message = error_of(check_mappable(&path));
    println!("  {message}");
    let string = format!("string opened at line {} is never closed", line(n + 45));
    assert!(message.contains("cut_string.lib") && message.contains(&string), "{message}");
}

#[test]
fn garbled_function() {
    println!("check_mappable: a function that does not parse is named with its cell and pin");
    let directory = tempfile::tempdir().unwrap();
    let garbled = cell("nand", &["A", "B"], "Y", "!(A&", &["A", "B"]);
    let path = write_temporary(&directory, "garbled.lib", &library(&[inverter(), garbled, buffer()]));
    let message = error_of(check_mappable(&path));
    println!("  {message}");
    assert!(message.contains("garbled.lib") && message.contains("cell nand pin Y") && message.contains("does not parse"), "{message}");
    assert!(message.contains("\"!(A&\" ends where a pin name"), "{message}");
}
