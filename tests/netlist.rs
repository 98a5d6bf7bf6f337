// Netlist reading and path sensitisation

use ebcor::logic::TruthTable;
use ebcor::netlist::{Instance, Netlist, PathPin, Sensitisation, parse_json, read_json, sensitise, spice_node};
use serde_json::json;
use std::collections::{BTreeMap, BTreeSet};

fn table(inputs: &[&str], rows: &[u8]) -> TruthTable {
    TruthTable { inputs: inputs.iter().map(|s| s.to_string()).collect(), output: "Y".into(), rows: rows.iter().map(|r| *r == 1).collect() }
}

/// Hand-made tables, the first input as the most significant bit of the row.
fn logic() -> BTreeMap<String, TruthTable> {
    let inv = table(&["A"], &[1, 0]);
    let nand2 = table(&["A", "B"], &[1, 1, 1, 0]);
    let nor2 = table(&["A", "B"], &[1, 0, 0, 0]);
    BTreeMap::from([
        ("inv".to_string(), inv.clone()),
        ("nand2".to_string(), nand2.clone()),
        ("nor2".to_string(), nor2.clone()),
        ("sg13g2_inv_2".to_string(), inv),
        ("sg13g2_nand2_1".to_string(), nand2),
        ("sg13g2_nor2_1".to_string(), nor2),
    ])
}

fn path(points: &[(&str, char)]) -> Vec<PathPin> {
    points.iter().map(|(pin, edge)| PathPin { pin: pin.to_string(), rise: *edge == 'r' }).collect()
}

fn vector(values: &[(&str, bool)]) -> Option<BTreeMap<String, bool>> {
    Some(values.iter().map(|(name, value)| (name.to_string(), *value)).collect())
}

fn counts(result: &Sensitisation) -> (usize, usize, usize) {
    (result.tried, result.switching, result.steady)
}

fn error_of<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.unwrap_err())
}

// reading

const ADDER: &str = r#"{
  "creator": "Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)",
  "modules": {
    "adder4": {
      "ports": {
        "a": {"direction": "input", "bits": [2, 3, 4, 5]},
        "b": {"direction": "input", "bits": [6, 7, 8, 9]},
        "cin": {"direction": "input", "bits": [10]},
        "s": {"direction": "output", "bits": [11, "0", 2, 10]},
        "cout": {"direction": "output", "bits": [12]}
      },
      "cells": {
        "_43_": {"hide_name": 0, "type": "sg13g2_inv_2", "connections": {"A": [5], "Y": [12]}},
        "_88_": {"hide_name": 0, "type": "sg13g2_nand2_1", "connections": {"A": [13], "B": [14], "Y": [11]}},
        "_89_": {"hide_name": 0, "type": "sg13g2_nand2_1", "connections": {"A": [6], "B": ["1"], "Y": [13]}},
        "_90_": {"hide_name": 0, "type": "sg13g2_nor2_1", "connections": {"A": [10], "B": ["0"], "Y": [14]}}
      },
      "netnames": {
        "_00_": {"hide_name": 0, "bits": [12]},
        "_08_": {"hide_name": 0, "bits": [13]},
        "_14_": {"hide_name": 0, "bits": [14]},
        "_41_": {"hide_name": 0, "bits": [11]},
        "a": {"hide_name": 0, "bits": [2, 3, 4, 5]},
        "b": {"hide_name": 0, "bits": [6, 7, 8, 9]},
        "cin": {"hide_name": 0, "bits": [10]},
        "cout": {"hide_name": 0, "bits": [12]},
        "s": {"hide_name": 0, "bits": [11, "0", 2, 10]}
      }
    }
  }
}"#;

#[test]
fn yosys_adder_reads_with_buses_aliases_and_constants() {
    println!("read: buses from the msb down, aliases resolved to a port, constant pins kept as 1'b0 and 1'b1");
    let netlist = parse_json(ADDER).unwrap();
    assert_eq!(netlist.module, "adder4");
    assert_eq!(netlist.inputs, ["a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]", "cin"]);
    assert_eq!(netlist.outputs, ["s[3]", "s[2]", "s[1]", "s[0]", "cout"]);
    let names: Vec<&str> = netlist.instances.iter().map(|i| i.name.as_str()).collect();
    assert_eq!(names, ["_43_", "_88_", "_89_", "_90_"]);

    // _00_ and cout are one net, named after the output port
    let inv = &netlist.instances[0];
    assert_eq!(inv.cell, "sg13g2_inv_2");
    assert_eq!(inv.pins, BTreeMap::from([("A".to_string(), "a[3]".to_string()), ("Y".to_string(), "cout".to_string())]));
    assert_eq!(netlist.instances[1].pins["Y"], "s[0]");
    assert_eq!(netlist.instances[2].pins["B"], "1'b1");
    assert_eq!(netlist.instances[3].pins["B"], "1'b0");
    assert_eq!(netlist.net("_00_").unwrap(), "cout");
    assert_eq!(netlist.net("s[1]").unwrap(), "1'b0");
    assert_eq!(netlist.net("s[2]").unwrap(), "a[0]");
    assert_eq!(netlist.net("s[3]").unwrap(), "cin");
    assert!(netlist.net("a[4]").is_err());
}

fn adder_inputs(a: [bool; 4], b0: bool, cin: bool) -> BTreeMap<String, bool> {
    let mut inputs = BTreeMap::new();
    for (k, value) in a.iter().enumerate() {
        inputs.insert(format!("a[{}]", 3 - k), *value);
    }
    for bit in 1..4 {
        inputs.insert(format!("b[{bit}]"), false);
    }
    inputs.insert("b[0]".to_string(), b0);
    inputs.insert("cin".to_string(), cin);
    inputs
}

#[test]
fn yosys_adder_evaluates_by_hand() {
    println!("evaluate: a = 1011, b[0] = 1, cin = 0 gives s = 0101 and cout = 0, all zero gives cout = 1");
    let netlist = parse_json(ADDER).unwrap();

    // _08_ = !(1 & 1) = 0, _14_ = !(0 | 0) = 1, s[0] = !(0 & 1) = 1, s[2] = a[0] = 1, cout = !a[3] = 0
    let values = netlist.evaluate(&logic(), &adder_inputs([true, false, true, true], true, false)).unwrap();
    let expected = [("s[3]", false), ("s[2]", true), ("s[1]", false), ("s[0]", true), ("cout", false), ("_08_", false), ("_14_", true)];
    for (net, value) in expected {
        assert_eq!(values[net], value, "net {net}");
    }

    // _08_ = !(0 & 1) = 1, _14_ = 1, s[0] = !(1 & 1) = 0, cout = !0 = 1
    let values = netlist.evaluate(&logic(), &adder_inputs([false; 4], false, false)).unwrap();
    let expected = [("s[3]", false), ("s[2]", false), ("s[1]", false), ("s[0]", false), ("cout", true)];
    for (net, value) in expected {
        assert_eq!(values[net], value, "net {net}");
    }

    // Refuse a missing or unknown input
    let mut inputs = adder_inputs([false; 4], false, false);
    inputs.remove("cin");
    assert!(error_of(netlist.evaluate(&logic(), &inputs)).contains("primary input cin"));
    inputs.insert("cin".to_string(), false);
    inputs.insert("d".to_string(), false);
    assert!(error_of(netlist.evaluate(&logic(), &inputs)).contains("d is given a value"));
}

#[test]
fn first_table_input_is_the_high_bit_of_the_row() {
    println!("evaluate: y = p & !q from rows 0010 over A B_N is 1 only at p = 1, q = 0");
    let netlist = parse_json(
        r#"{"modules": {"m": {
  "ports": {"p": {"direction": "input", "bits": [2]}, "q": {"direction": "input", "bits": [3]}, "y": {"direction": "output", "bits": [4]}},
  "cells": {"u": {"type": "and2b", "connections": {"B_N": [3], "A": [2], "Y": [4]}}}
}}}"#,
    )
    .unwrap();
    let logic = BTreeMap::from([("and2b".to_string(), table(&["A", "B_N"], &[0, 0, 1, 0]))]);
    for (p, q, y) in [(false, false, false), (false, true, false), (true, false, true), (true, true, false)] {
        let values = netlist.evaluate(&logic, &BTreeMap::from([("p".to_string(), p), ("q".to_string(), q)])).unwrap();
        assert_eq!(values["y"], y, "p = {p}, q = {q}");
    }
}

#[test]
fn ascending_range_keeps_its_declared_order() {
    println!("read: input [0:2] e lists e[0], e[1], e[2]");
    let netlist = parse_json(
        r#"{"modules": {"m": {
  "ports": {"e": {"direction": "input", "upto": 1, "bits": [2, 3, 4]}, "y": {"direction": "output", "bits": [3]}},
  "netnames": {"e": {"hide_name": 0, "bits": [2, 3, 4], "upto": 1}, "y": {"hide_name": 0, "bits": [3]}}
}}}"#,
    )
    .unwrap();
    assert_eq!(netlist.inputs, ["e[0]", "e[1]", "e[2]"]);
    assert_eq!(netlist.net("y").unwrap(), "e[1]");
}

// sensitisation

/// m = !(n1 | n2) with n1 = !(a & b) and n2 = !(a | c), then y = !(m | d). The driver of n2 comes after its reader.
const SIDE: &str = r#"{
  "modules": {
    "side": {
      "ports": {
        "a": {"direction": "input", "bits": [2]},
        "b": {"direction": "input", "bits": [3]},
        "c": {"direction": "input", "bits": [4]},
        "d": {"direction": "input", "bits": [5]},
        "y": {"direction": "output", "bits": [6]}
      },
      "cells": {
        "u1": {"type": "nand2", "connections": {"A": [2], "B": [3], "Y": [7]}},
        "u2": {"type": "nor2", "connections": {"A": [7], "B": [8], "Y": [9]}},
        "u3": {"type": "nor2", "connections": {"A": [9], "B": [5], "Y": [6]}},
        "u4": {"type": "nor2", "connections": {"A": [2], "B": [4], "Y": [8]}}
      },
      "netnames": {
        "a": {"bits": [2]},
        "b": {"bits": [3]},
        "c": {"bits": [4]},
        "d": {"bits": [5]},
        "m": {"bits": [9]},
        "n1": {"bits": [7]},
        "n2": {"bits": [8]},
        "y": {"bits": [6]}
      }
    }
  }
}"#;

const SIDE_PATH: [(&str, char); 8] =
    [("a", 'r'), ("u1/A", 'r'), ("u1/Y", 'f'), ("u2/A", 'f'), ("u2/Y", 'r'), ("u3/A", 'r'), ("u3/Y", 'f'), ("y", 'f')];

#[test]
fn side_path_needs_b_high_c_high_and_d_low() {
    println!("sensitise: of the 8 vectors of b c d, 100 and 110 switch the path and only 110 keeps n2 steady");
    let netlist = parse_json(SIDE).unwrap();

    // n1 falls only with b = 1 and y follows m only with d = 0. With c = 0, n2 = !a falls too, still m rises
    // from !(1 | 1) = 0 to !(0 | 0) = 1, but side input u2/B switches. With c = 1, n2 stays 0.
    let result = sensitise(&netlist, &logic(), &path(&SIDE_PATH)).unwrap();
    assert_eq!(counts(&result), (8, 2, 1));
    assert_eq!(result.vector, vector(&[("b", true), ("c", true), ("d", false)]));
    assert_eq!(result.summary(), "8 vectors tried, 2 switch the path, 1 keeps its side inputs steady");
}

#[test]
fn opposite_edges_give_the_same_vector() {
    println!("sensitise: a falling makes n1 rise, m fall and y rise under the same b = 1, c = 1, d = 0");
    let netlist = parse_json(SIDE).unwrap();

    // With c = 0, n2 = !a rises beside n1 and m falls from !(0 | 0) = 1 to !(1 | 1) = 0
    let flipped: Vec<(&str, char)> = SIDE_PATH.iter().map(|(pin, edge)| (*pin, if *edge == 'r' { 'f' } else { 'r' })).collect();
    let result = sensitise(&netlist, &logic(), &path(&flipped)).unwrap();
    assert_eq!(counts(&result), (8, 2, 1));
    assert_eq!(result.vector, vector(&[("b", true), ("c", true), ("d", false)]));
}

#[test]
fn swapped_start_edge_switches_nothing() {
    println!("sensitise: a stated falling but u1/A stated rising is switched by no vector");
    let netlist = parse_json(SIDE).unwrap();
    let mut points = SIDE_PATH;
    points[0].1 = 'f';
    let result = sensitise(&netlist, &logic(), &path(&points)).unwrap();
    assert_eq!(counts(&result), (8, 0, 0));
    assert_eq!(result.vector, None);
    assert_eq!(result.summary(), "8 vectors tried, 0 switch the path, 0 keep its side inputs steady");
}

/// x drives an inverter, then a NAND2 whose side input is tied high. z is an alias of the NAND2's output.
const CHAIN: &str = r#"{
  "modules": {
    "chain": {
      "ports": {
        "x": {"direction": "input", "bits": [2]},
        "z": {"direction": "output", "bits": [3]}
      },
      "cells": {
        "c1": {"type": "inv", "connections": {"A": [2], "Y": [4]}},
        "c2": {"type": "nand2", "connections": {"A": [4], "B": ["1"], "Y": [3]}}
      },
      "netnames": {
        "v": {"bits": [3]},
        "w": {"bits": [4]},
        "x": {"bits": [2]},
        "z": {"bits": [3]}
      }
    }
  }
}"#;

#[test]
fn inverter_inverts_the_edge() {
    println!("sensitise: x rise, w fall, z rise is the one vector of no other input, rise-rise through the inverter is none");
    let netlist = parse_json(CHAIN).unwrap();
    let good = [("x", 'r'), ("c1/A", 'r'), ("c1/Y", 'f'), ("c2/A", 'f'), ("c2/Y", 'r'), ("z", 'r')];
    let result = sensitise(&netlist, &logic(), &path(&good)).unwrap();
    assert_eq!(counts(&result), (1, 1, 1));
    assert_eq!(result.vector, Some(BTreeMap::new()));
    assert_eq!(result.summary(), "1 vector tried, 1 switches the path, 1 keeps its side inputs steady");

    let wrong = [("x", 'r'), ("c1/A", 'r'), ("c1/Y", 'r'), ("c2/A", 'r'), ("c2/Y", 'f'), ("z", 'f')];
    let result = sensitise(&netlist, &logic(), &path(&wrong)).unwrap();
    assert_eq!(counts(&result), (1, 0, 0));
    assert_eq!(result.vector, None);

    // Tie the side input low, so v = !(w & 0) stays 1
    let tied = parse_json(&CHAIN.replace(r#"["1"]"#, r#"["0"]"#)).unwrap();
    let result = sensitise(&tied, &logic(), &path(&good)).unwrap();
    assert_eq!(counts(&result), (1, 0, 0));
}

/// y = a ^ b from four NAND2s.
const XOR: &str = r#"{
  "modules": {
    "xor2": {
      "ports": {
        "a": {"direction": "input", "bits": [2]},
        "b": {"direction": "input", "bits": [3]},
        "y": {"direction": "output", "bits": [4]}
      },
      "cells": {
        "x1": {"type": "nand2", "connections": {"A": [2], "B": [3], "Y": [5]}},
        "x2": {"type": "nand2", "connections": {"A": [2], "B": [5], "Y": [6]}},
        "x3": {"type": "nand2", "connections": {"A": [3], "B": [5], "Y": [7]}},
        "x4": {"type": "nand2", "connections": {"A": [6], "B": [7], "Y": [4]}}
      },
      "netnames": {
        "a": {"bits": [2]},
        "b": {"bits": [3]},
        "g1": {"bits": [5]},
        "g2": {"bits": [6]},
        "g3": {"bits": [7]},
        "y": {"bits": [4]}
      }
    }
  }
}"#;

#[test]
fn xor_path_through_both_inputs_of_a_nand_is_false() {
    println!("sensitise: a through x1 then x2/B is false, a straight into x2/A is true with b = 0");
    let netlist = parse_json(XOR).unwrap();

    // b = 0 holds g1 at 1. b = 1 makes g1 = !a fall while a rises, so g2 = !(a & g1) is 1 before and after.
    let false_path = [("a", 'r'), ("x1/A", 'r'), ("x1/Y", 'f'), ("x2/B", 'f'), ("x2/Y", 'r'), ("x4/A", 'r'), ("x4/Y", 'f'), ("y", 'f')];
    let result = sensitise(&netlist, &logic(), &path(&false_path)).unwrap();
    assert_eq!(counts(&result), (2, 0, 0));
    assert_eq!(result.vector, None);

    // b = 0 gives g1 = g3 = 1, g2 = !a falls and y = !g2 rises
    let true_path = [("a", 'r'), ("x2/A", 'r'), ("x2/Y", 'f'), ("x4/A", 'f'), ("x4/Y", 'r'), ("y", 'r')];
    let result = sensitise(&netlist, &logic(), &path(&true_path)).unwrap();
    assert_eq!(counts(&result), (2, 1, 1));
    assert_eq!(result.vector, vector(&[("b", false)]));
}

#[test]
fn reconvergent_side_input_switches_with_the_path() {
    println!("sensitise: y = !(!a & !(a | b)) rises with b = 0 but its side input falls too, so 2 tried, 1 switching, 0 steady");
    let netlist = parse_json(
        r#"{"modules": {"fork": {
  "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]}, "y": {"direction": "output", "bits": [4]}},
  "cells": {
    "i1": {"type": "inv", "connections": {"A": [2], "Y": [5]}},
    "i2": {"type": "nor2", "connections": {"A": [2], "B": [3], "Y": [6]}},
    "i3": {"type": "nand2", "connections": {"A": [5], "B": [6], "Y": [4]}}
  },
  "netnames": {"n1": {"bits": [5]}, "n2": {"bits": [6]}}
}}}"#,
    )
    .unwrap();

    // b = 0 gives y = !(1 & 1) = 0 before and !(0 & 0) = 1 after. b = 1 holds n2 at 0 and y at 1.
    let points = [("a", 'r'), ("i1/A", 'r'), ("i1/Y", 'f'), ("i3/A", 'f'), ("i3/Y", 'r'), ("y", 'r')];
    let result = sensitise(&netlist, &logic(), &path(&points)).unwrap();
    assert_eq!(counts(&result), (2, 1, 0));
    assert_eq!(result.vector, None);
}

#[test]
fn first_steady_vector_counts_up_with_the_first_input_high() {
    println!("sensitise: y = !(a & (p ^ q)) is steady for p q = 01 and 10, and 01 comes first");
    let netlist = parse_json(
        r#"{"modules": {"order": {
  "ports": {
    "a": {"direction": "input", "bits": [2]},
    "p": {"direction": "input", "bits": [3]},
    "q": {"direction": "input", "bits": [4]},
    "y": {"direction": "output", "bits": [5]}
  },
  "cells": {
    "o1": {"type": "nand2", "connections": {"A": [2], "B": [9], "Y": [5]}},
    "x1": {"type": "nand2", "connections": {"A": [3], "B": [4], "Y": [6]}},
    "x2": {"type": "nand2", "connections": {"A": [3], "B": [6], "Y": [7]}},
    "x3": {"type": "nand2", "connections": {"A": [4], "B": [6], "Y": [8]}},
    "x4": {"type": "nand2", "connections": {"A": [7], "B": [8], "Y": [9]}}
  },
  "netnames": {"g1": {"bits": [6]}, "g2": {"bits": [7]}, "g3": {"bits": [8]}, "x": {"bits": [9]}}
}}}"#,
    )
    .unwrap();

    // Vector 1 is p = 0, q = 1 and vector 2 is p = 1, q = 0. Counting with q as the high bit would give p = 1 first.
    let points = [("a", 'r'), ("o1/A", 'r'), ("o1/Y", 'f'), ("y", 'f')];
    let result = sensitise(&netlist, &logic(), &path(&points)).unwrap();
    assert_eq!(counts(&result), (4, 2, 2));
    assert_eq!(result.vector, vector(&[("p", false), ("q", true)]));
}

#[test]
fn more_than_sixteen_other_inputs_fail() {
    println!("sensitise: 17 other inputs are refused, 16 are enumerated as 65536 vectors");
    let netlist_of = |count: usize| -> Netlist {
        let mut ports = serde_json::Map::new();
        for i in 0..count {
            ports.insert(format!("i{i}"), json!({"direction": "input", "bits": [i + 2]}));
        }
        ports.insert("y".to_string(), json!({"direction": "output", "bits": [count + 2]}));
        let design = json!({"modules": {"wide": {"ports": ports, "cells": {"w1": {"type": "inv", "connections": {"A": [2], "Y": [count + 2]}}}}}});
        parse_json(&design.to_string()).unwrap()
    };
    let points = path(&[("i0", 'r'), ("w1/A", 'r'), ("w1/Y", 'f'), ("y", 'f')]);
    let message = error_of(sensitise(&netlist_of(18), &logic(), &points));
    assert!(message.contains("17 other primary inputs"), "{message}");
    let result = sensitise(&netlist_of(17), &logic(), &points).unwrap();
    assert_eq!(counts(&result), (65536, 65536, 65536));
}

// aliases, constants and ranges

/// Ports z, b, y, a, c in this order. Bit 2 is carried by z, b, c and u's input, bit 4 by y, a, _02_ and v's output,
/// bit 5 by _01_ and _00_. The net names are listed out of order.
const ALIASES: &str = r#"{
  "modules": {
    "m": {
      "ports": {
        "z": {"direction": "input", "bits": [2]},
        "b": {"direction": "input", "bits": [2]},
        "y": {"direction": "output", "bits": [4]},
        "a": {"direction": "output", "bits": [4]},
        "c": {"direction": "output", "bits": [2]}
      },
      "cells": {
        "v": {"type": "inv", "connections": {"A": [5], "Y": [4]}},
        "u": {"type": "inv", "connections": {"A": [2], "Y": [5]}}
      },
      "netnames": {
        "_02_": {"bits": [4]},
        "_01_": {"bits": [5]},
        "_00_": {"bits": [5]},
        "a": {"bits": [4]},
        "b": {"bits": [2]},
        "c": {"bits": [2]},
        "y": {"bits": [4]},
        "z": {"bits": [2]}
      }
    }
  }
}"#;

fn strings(pairs: &[(&str, &str)]) -> BTreeMap<String, String> {
    pairs.iter().map(|(key, value)| (key.to_string(), value.to_string())).collect()
}

fn instance(name: &str, cell: &str, pins: &[(&str, &str)]) -> Instance {
    Instance { name: name.to_string(), cell: cell.to_string(), pins: strings(pins) }
}

#[test]
fn shared_bits_take_the_first_input_then_output_then_net_by_name() {
    println!("read: z beats b and c by port order and kind, y beats a and _02_, _00_ beats _01_ by name");

    // z and b are inputs, so z is first in port order although b sorts first. y is the first output in port order,
    // and an output beats the net _02_. _00_ and _01_ are plain nets, so the name that sorts first wins.
    let expected = Netlist {
        module: "m".to_string(),
        inputs: vec!["z".to_string(), "b".to_string()],
        outputs: vec!["y".to_string(), "a".to_string(), "c".to_string()],
        nets: strings(&[("z", "z"), ("b", "z"), ("c", "z"), ("y", "y"), ("a", "y"), ("_02_", "y"), ("_00_", "_00_"), ("_01_", "_00_")]),
        instances: vec![instance("u", "inv", &[("A", "z"), ("Y", "_00_")]), instance("v", "inv", &[("A", "_00_"), ("Y", "y")])],
    };
    assert_eq!(parse_json(ALIASES).unwrap(), expected);
}

#[test]
fn pins_tied_to_0_and_1_are_on_the_rails() {
    println!("read: pins on bits \"0\" and \"1\" are on 1'b0 and 1'b1, and so are the bits of a port tied off");
    let netlist = parse_json(
        r#"{"modules": {"tie": {
  "ports": {"x": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}, "s": {"direction": "output", "bits": ["1", "0"]}},
  "cells": {
    "u": {"type": "nand2", "connections": {"A": [2], "B": ["1"], "Y": [3]}},
    "w": {"type": "nor2", "connections": {"A": ["0"], "B": [2], "Y": [4]}}
  },
  "netnames": {"n": {"bits": [4]}}
}}}"#,
    )
    .unwrap();

    // s[0] is the first bit of s and tied high, s[1] is tied low
    let expected = Netlist {
        module: "tie".to_string(),
        inputs: vec!["x".to_string()],
        outputs: vec!["y".to_string(), "s[1]".to_string(), "s[0]".to_string()],
        nets: strings(&[("x", "x"), ("y", "y"), ("s[1]", "1'b0"), ("s[0]", "1'b1"), ("n", "n")]),
        instances: vec![
            instance("u", "nand2", &[("A", "x"), ("B", "1'b1"), ("Y", "y")]),
            instance("w", "nor2", &[("A", "1'b0"), ("B", "x"), ("Y", "n")]),
        ],
    };
    assert_eq!(netlist, expected);
}

#[test]
fn ranges_name_their_bits_from_offset_and_direction() {
    println!("read: [4:1], [2:4], [3:3] and a plain name give f[4]..f[1], g[2]..g[4], h[3] and k");
    let netlist = parse_json(
        r#"{"modules": {"ranges": {
  "ports": {
    "f": {"direction": "input", "offset": 1, "bits": [2, 3, 4, 5]},
    "g": {"direction": "input", "offset": 2, "upto": 1, "bits": [6, 7, 8]},
    "h": {"direction": "input", "offset": 3, "bits": [9]},
    "k": {"direction": "input", "bits": [10]},
    "y": {"direction": "output", "bits": [11]}
  },
  "cells": {"u": {"type": "nand2", "connections": {"A": [5], "B": [8], "Y": [11]}}}
}}}"#,
    )
    .unwrap();
    assert_eq!(netlist.inputs, ["f[4]", "f[3]", "f[2]", "f[1]", "g[2]", "g[3]", "g[4]", "h[3]", "k"]);

    // Bit 5 is the top of f[4:1], and bit 8 is the last of g[2:4], which counts down from g[4]
    assert_eq!(netlist.instances[0].pins, strings(&[("A", "f[4]"), ("B", "g[2]"), ("Y", "y")]));
    assert_eq!(netlist.net("f[1]").unwrap(), "f[1]");
    assert!(netlist.net("h").is_err());
}

// refused files

fn read_error(text: &str) -> String {
    let message = error_of(parse_json(text));
    println!("  refused with: {message}");
    message
}

/// The text with one occurrence of a pattern replaced.
fn edited(text: &str, from: &str, to: &str) -> String {
    assert_eq!(text.matches(from).count(), 1, "{from}");
    text.replace(from, to)
}

#[test]
fn file_errors_name_the_file() {
    println!("read_json: a missing file and a garbled file are refused with the file's path");
    let directory = tempfile::tempdir().unwrap();
    let file = directory.path().join("side.json");
    let message = error_of(read_json(&file));
    assert!(message.contains("reading netlist") && message.contains("side.json"), "{message}");
    std::fs::write(&file, &SIDE[..SIDE.find(r#""u3""#).unwrap()]).unwrap();
    let message = error_of(read_json(&file));
    println!("  refused with: {message}");
    assert!(message.contains("parsing netlist") && message.contains("side.json") && message.contains("EOF while parsing a value at line 14"), "{message}");
    std::fs::write(&file, SIDE).unwrap();
    assert_eq!(read_json(&file).unwrap().module, "side");
}

#[test]
fn garbled_json_fails_with_its_position() {
    println!("read: Verilog text, a bit given as true, pins given as a number, a cell named twice and no modules object fail");
    assert!(read_error("module side(a, b, c, d, y);\n").contains("expected value at line 1 column 1"));
    let message = read_error(&edited(SIDE, r#""B": [3]"#, r#""B": [true]"#));
    assert!(message.contains("expected a bit number or a constant \"0\", \"1\", \"x\" or \"z\" at line 12"), "{message}");
    let message = read_error(&edited(SIDE, r#""B": [5]"#, r#""B": 5"#));
    assert!(message.contains("invalid type: integer `5`, expected a sequence at line 14"), "{message}");
    let message = read_error(&edited(SIDE, r#""u4": {"#, r#""u2": {"#));
    assert!(message.contains("u2 is given twice at line 15"), "{message}");
    let message = read_error(r#"{"creator": "Yosys"}"#);
    assert!(message.contains("missing field `modules`"), "{message}");
    let message = read_error(r#"{"modules": ["side"]}"#);
    assert!(message.contains("invalid type: sequence, expected an object at line 1 column 12"), "{message}");
}

#[test]
fn zero_or_two_modules_fail() {
    println!("read: no module and two modules fail");
    assert!(read_error(r#"{"modules": {}}"#).contains("the netlist holds no module"));
    let message = read_error(r#"{"modules": {"side": {}, "chain": {}}}"#);
    assert!(message.contains("the netlist holds 2 modules (side, chain), but exactly one is expected"), "{message}");
}

#[test]
fn cell_without_a_type_fails() {
    println!("read: u1 with no type fails, naming u1");
    let message = read_error(&edited(SIDE, r#""u1": {"type": "nand2", "#, r#""u1": {"#));
    assert!(message.contains("cell u1 of module side has no type"), "{message}");
}

#[test]
fn unknown_bit_fails() {
    println!("read: u3/B on bit 42, which no port or net name carries, fails");
    let message = read_error(&edited(SIDE, r#""B": [5]"#, r#""B": [42]"#));
    assert!(message.contains("pin B of cell u3: bit 42 is carried by no port or net name"), "{message}");
}

#[test]
fn pin_on_several_bits_fails() {
    println!("read: u1/B on bits 3 and 4 fails, naming the cell and the pin");
    let message = read_error(&edited(SIDE, r#""B": [3]"#, r#""B": [3, 4]"#));
    assert!(message.contains("pin B of cell u1 takes one bit, but its connection has 2"), "{message}");
}

#[test]
fn unsupported_ports_constants_and_names_fail() {
    println!("read: an inout port, constants x and z, and private Yosys names fail");
    let message = read_error(&edited(SIDE, r#""d": {"direction": "input""#, r#""d": {"direction": "inout""#));
    assert!(message.contains("port d of module side has direction inout, only input and output are supported"), "{message}");
    let message = read_error(&edited(SIDE, r#""m": {"bits": [9]}"#, r#""m": {"bits": [9]}, "w": {"bits": [9, "x"]}"#));
    assert!(message.contains("net w[1] of module side: constant x is not supported, only 0 and 1"), "{message}");
    let message = read_error(&edited(SIDE, r#""B": [3]"#, r#""B": ["z"]"#));
    assert!(message.contains("pin B of cell u1: constant z is not supported"), "{message}");
    let message = read_error(&edited(SIDE, r#""u4": {"#, r#""$abc$137$auto$blifparse.cc:397:parse_blif$138": {"hide_name": 1, "#));
    assert!(message.contains("cell $abc$137$auto$blifparse.cc:397:parse_blif$138 of module side has a private Yosys name"), "{message}");
    let message = read_error(&edited(SIDE, r#""n2": {"bits": [8]}"#, r#""$abc$137$new_n15": {"hide_name": 1, "bits": [8]}"#));
    assert!(message.contains("net $abc$137$new_n15 of module side has a private Yosys name"), "{message}");
}

#[test]
fn path_pin_that_does_not_exist_fails() {
    println!("sensitise: an unknown instance, an unknown pin, an output where an input belongs and a start that is no input fail");
    let netlist = parse_json(SIDE).unwrap();
    let refused = |points: &[(&str, char)]| {
        let message = error_of(sensitise(&netlist, &logic(), &path(points)));
        println!("  refused with: {message}");
        message
    };
    let mut points = SIDE_PATH;
    points[1].0 = "u9/A";
    assert!(refused(&points).contains("names instance u9, which module side does not have"));
    points[1].0 = "u1/C";
    assert!(refused(&points).contains("path point u1/C is not an input of instance u1"));
    points[1].0 = "u1/Y";
    assert!(refused(&points).contains("path point u1/Y is not an input"));
    points = SIDE_PATH;
    points[2].0 = "u1/B";
    assert!(refused(&points).contains("path point u1/B is not the output of instance u1"));
    points = SIDE_PATH;
    points[0].0 = "n1";
    assert!(refused(&points).contains("path start n1 is not a primary input"));
    points = SIDE_PATH;
    points[7].0 = "m";
    assert!(refused(&points).contains("path end m is not a primary output"));
    assert!(refused(&SIDE_PATH[..7]).contains("has 7 points"));
}

#[test]
fn path_pins_that_are_not_connected_fail() {
    println!("sensitise: a jump from a to u2/A, an output on another instance and an end on another net fail");
    let netlist = parse_json(SIDE).unwrap();
    let refused = |points: &[(&str, char)]| {
        let message = error_of(sensitise(&netlist, &logic(), &path(points)));
        println!("  refused with: {message}");
        message
    };

    // u2/A is on n1, not on a
    let jump = [("a", 'r'), ("u2/A", 'r'), ("u2/Y", 'f'), ("u3/A", 'f'), ("u3/Y", 'r'), ("y", 'r')];
    assert!(refused(&jump).contains("path point u2/A is on net n1, but the point before it, a, is on net a"));

    // u1/A followed by u2/Y
    let mut points = SIDE_PATH;
    points[2].0 = "u2/Y";
    assert!(refused(&points).contains("path point u2/Y is not on instance u1"));

    // y after u2/Y, which drives m
    let short = [("a", 'r'), ("u1/A", 'r'), ("u1/Y", 'f'), ("u2/A", 'f'), ("u2/Y", 'r'), ("y", 'r')];
    assert!(refused(&short).contains("path end y is on net y, but the point before it, u2/Y, is on net m"));
}

#[test]
fn structural_faults_fail_on_evaluation() {
    println!("evaluate: two drivers, a loop, an unconnected input, an unknown cell and an undriven net fail");
    let refused = |text: &str| {
        let netlist = parse_json(text).unwrap();
        let message = error_of(sensitise(&netlist, &logic(), &path(&SIDE_PATH)));
        println!("  refused with: {message}");
        message
    };

    // u4 also drives n1
    let message = refused(&edited(SIDE, r#""B": [4], "Y": [8]"#, r#""B": [4], "Y": [7]"#));
    assert!(message.contains("net n1 of module side has two drivers, pin Y of instance u1 and pin Y of instance u4"), "{message}");

    // d is moved onto the bit of c
    let message = refused(&SIDE.replace("[5]", "[4]"));
    assert!(message.contains("net c of module side has two drivers, primary input c and primary input d"), "{message}");

    // u1 reads m, which u2 drives from n1
    let message = refused(&edited(SIDE, r#""A": [2], "B": [3]"#, r#""A": [9], "B": [3]"#));
    assert!(message.contains("combinational loop through instances u2 to u1 to u2"), "{message}");

    let message = refused(&edited(SIDE, r#""B": [3]"#, r#""B": []"#));
    assert!(message.contains("input pin B of instance u1 (nand2) is not connected"), "{message}");
    let message = refused(&edited(SIDE, r#""u1": {"type": "nand2""#, r#""u1": {"type": "nand3""#));
    assert!(message.contains("instance u1 uses cell nand3, which has no truth table"), "{message}");
    let message = refused(&edited(SIDE, r#""B": [5]"#, r#""B": [10]"#).replace(r#""m": {"bits": [9]}"#, r#""m": {"bits": [9]}, "q": {"bits": [10]}"#));
    assert!(message.contains("net q at pin B of instance u3 has no driver"), "{message}");
    let message = refused(&edited(SIDE, r#""B": [3], "Y": [7]"#, r#""B": [3], "Z": [7]"#));
    assert!(message.contains("instance u1 connects pin Z, which cell nand2 does not have"), "{message}");
}

#[test]
fn truth_table_of_the_wrong_size_fails() {
    println!("evaluate refuses a nand2 table of 3 rows for 2 inputs");
    let netlist = parse_json(CHAIN).unwrap();
    let mut short = logic();
    short.get_mut("nand2").unwrap().rows.pop();
    let message = error_of(netlist.evaluate(&short, &BTreeMap::from([("x".to_string(), true)])));
    assert!(message.contains("the truth table of cell nand2 has 3 rows for 2 inputs"), "{message}");
}

// SPICE node names

#[test]
fn spice_node_is_one_to_one() {
    println!("spice_node: nets that could collide get distinct lowercase nodes");
    assert_eq!(spice_node("a[3]"), "a_3__");
    assert_eq!(spice_node("a_3_"), "a_3_");
    assert_eq!(spice_node("_43_"), "_43_");
    assert_eq!(spice_node("cout"), "cout");
    assert_eq!(spice_node("A"), "_a__");
    assert_eq!(spice_node("vdd"), "vdd__");
    assert_eq!(spice_node("1'b1"), "vdd");
    assert_eq!(spice_node("1'b0"), "vss");

    let nets = [
        "a[3]", "a_3_", "a_3", "a_3__", "a__3", "A[3]", "A_3", "a3", "a[13]", "a1[3]", "a_1[3]", "a_13", "a_13_", "_43_", "__43__", "A",
        "a", "_a", "_a__", "vdd", "Vdd", "vss", "gnd", "1'b1", "1'b0", "b[0]", "b_0__",
    ];
    let nodes: BTreeSet<String> = nets.iter().map(|net| spice_node(net)).collect();
    assert_eq!(nodes.len(), nets.len(), "{nodes:?}");
    for node in &nodes {
        assert!(node.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_'), "{node}");
    }
}
