// Chains, timed paths and the path gate

use ebcor::logic::TruthTable;
use ebcor::kit::Kit;
use ebcor::liberty::{LibArc, LibCell, LibPin, Library, read_header, write_liberty};
use ebcor::stages::paths::{Chain, Compared, PointPaths, case_constants, distinct_paths, select_true, chain_netlist, chains, check_sdf, check_yosys_log, liberty_logic, non_unate_pins, path_gate, path_nets, time_under_vector, verilog, worst_case_path, worst_path};
use ebcor::netlist::Sensitisation;
use ebcor::sta::{Case, PathPoint, TimedPath, Timing, time};
use ebcor::stages::cells::CellInfo;
use ebcor::table::{Grid, Table};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

fn close(actual: f64, expected: f64, tolerance: f64) {
    assert!((actual - expected).abs() <= tolerance, "got {actual}, expected {expected}");
}

/// A table linear in slew and load, which bilinear lookup gives exactly anywhere.
fn linear(base: f64, per_slew: f64, per_load: f64) -> Table {
    let grid = Grid { slews: vec![0.05, 0.2, 0.8], loads: vec![0.001, 0.02, 0.1] };
    let values = grid.slews.iter().map(|s| grid.loads.iter().map(|c| base + per_slew * s + per_load * c).collect()).collect();
    Table { grid, values }
}

/// An inverter whose four tables and two input capacitances all differ.
fn inverter_library() -> String {
    let kit = Kit::open("ihp-sg13g2").unwrap();
    let header = read_header(&std::fs::read_to_string(kit.liberty_path("typ_1p20V_25C")).unwrap()).unwrap();
    let tables = vec![linear(0.020, 0.30, 4.0), linear(0.010, 0.20, 3.0), linear(0.010, 0.10, 6.0), linear(0.005, 0.05, 5.0)];
    let arc = LibArc { related_pin: "A".into(), timing_sense: "negative_unate".into(), when: None, sdf_cond: None, tables };
    let input = LibPin { name: "A".into(), direction: "input".into(), function: None, rise_capacitance: Some(0.002), fall_capacitance: Some(0.003), arcs: Vec::new() };
    let output = LibPin { name: "Y".into(), direction: "output".into(), function: Some("!A".into()), rise_capacitance: None, fall_capacitance: None, arcs: vec![arc] };
    let cell = LibCell { name: "sg13g2_inv_2".into(), area: 7.2576, pins: vec![input, output] };
    let library = Library { name: "ebcor_hand".into(), comment: vec!["Written by tests/paths.rs".into()], header, conditions: "tt_1p20V_25C".into(), process: 1.0, voltage: 1.2, temperature: 25.0, cells: vec![cell] };
    write_liberty(&library).unwrap()
}

fn inverter_info() -> CellInfo {
    let truth = TruthTable { inputs: vec!["A".into()], output: "Y".into(), rows: vec![true, false] };
    CellInfo {
        name: "sg13g2_inv_2".into(),
        inputs: truth.inputs.clone(),
        output: "Y".into(),
        function: "!A".into(),
        area: 7.2576,
        kit_grid: Grid { slews: vec![0.1], loads: vec![0.01] },
        stimuli: truth.stimuli("sg13g2_inv_2"),
    }
}

/// The xnor2_1 stimulus through A with B tied high, which passes each edge unchanged.
fn xnor_a_with_b_high() -> ebcor::deck::Stimulus {
    ebcor::deck::Stimulus {
        cell: "sg13g2_xnor2_1".into(),
        output: "Y".into(),
        related: "A".into(),
        side: BTreeMap::from([("B".to_string(), true)]),
        positive: true,
    }
}

/// OpenSTA's reports of a two-stage chain on a Liberty text, at 0.1 ns and 0.01 pF.
fn time_chain(library: &str, chain: &Chain) -> BTreeMap<String, Vec<TimedPath>> {
    let folder = tempfile::tempdir().unwrap();
    let liberty = folder.path().join("ebcor_hand.lib");
    std::fs::write(&liberty, library).unwrap();
    let netlist = folder.path().join("chains.v");
    std::fs::write(&netlist, verilog("chains", &[chain_netlist(chain, 2)])).unwrap();
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tcl/time_paths.tcl");
    let timing = Timing { liberty: &liberty, netlist: &netlist, top: "chains", mode: "chains", slew: 0.1, load: 0.01, paths: 1, sdf: None, case: None };
    time(&script, &timing, &folder.path().join("sta.log")).unwrap()
}

#[test]
fn two_stage_chain_matches_the_table_lookups() {
    println!("OpenSTA on a two-stage inverter chain against the table lookups worked out below");
    let reports = time_chain(&inverter_library(), &chains(&[inverter_info()])[0]);

    // Rising input: stage 1 falls into the fall capacitance of stage 2, which rises into 0.01 pF
    //   cell_fall = 0.010 + 0.20 * 0.1 + 3.0 * 0.003 = 0.039, fall_transition = 0.005 + 0.05 * 0.1 + 5.0 * 0.003 = 0.025
    //   cell_rise = 0.020 + 0.30 * 0.025 + 4.0 * 0.01 = 0.0675, arrival 0.1065 ns
    let rise = &reports["inv_2_A rise"][0];
    assert_eq!(rise.text(), "in_inv_2_A ^ inv_2_A_s1/A ^ inv_2_A_s1/Y v inv_2_A_s2/A v inv_2_A_s2/Y ^ out_inv_2_A ^");
    close(rise.points[2].arrival, 0.039, 1e-5);
    close(rise.points[2].slew, 0.025, 1e-5);
    close(rise.arrival, 0.1065, 1e-5);

    // Falling input: stage 1 rises into the rise capacitance, stage 2 falls
    //   cell_rise = 0.020 + 0.30 * 0.1 + 4.0 * 0.002 = 0.058, rise_transition = 0.010 + 0.10 * 0.1 + 6.0 * 0.002 = 0.032
    //   cell_fall = 0.010 + 0.20 * 0.032 + 3.0 * 0.01 = 0.0464, arrival 0.1044 ns
    let fall = &reports["inv_2_A fall"][0];
    close(fall.points[2].arrival, 0.058, 1e-5);
    close(fall.arrival, 0.1044, 1e-5);
}

/// An xnor whose arc with B low has much slower output edges than its arc with B high.
fn xnor_library() -> String {
    xnor_library_with(false)
}

/// The same xnor, with a non_unate default arc whose tables are the slower arc's plus 0.1 ns when asked.
fn xnor_library_with(default: bool) -> String {
    let kit = Kit::open("ihp-sg13g2").unwrap();
    let header = read_header(&std::fs::read_to_string(kit.liberty_path("typ_1p20V_25C")).unwrap()).unwrap();
    let high = vec![linear(0.020, 0.30, 4.0), linear(0.010, 0.20, 3.0), linear(0.010, 0.10, 6.0), linear(0.005, 0.05, 5.0)];
    let low = vec![linear(0.030, 0.30, 4.0), linear(0.020, 0.20, 3.0), linear(0.050, 0.20, 10.0), linear(0.040, 0.20, 10.0)];
    let arc = |sense: &str, when: &str, cond: &str, tables: Vec<Table>| LibArc { related_pin: "A".into(), timing_sense: sense.into(), when: Some(when.into()), sdf_cond: Some(cond.into()), tables };
    let input = |name: &str| LibPin { name: name.into(), direction: "input".into(), function: None, rise_capacitance: Some(0.002), fall_capacitance: Some(0.003), arcs: Vec::new() };
    let mut arcs = vec![arc("negative_unate", "!B", "B == 1'b0", low), arc("positive_unate", "B", "B == 1'b1", high)];
    if default {
        let slow = vec![linear(0.130, 0.30, 4.0), linear(0.120, 0.20, 3.0), linear(0.150, 0.20, 10.0), linear(0.140, 0.20, 10.0)];
        arcs.push(LibArc { related_pin: "A".into(), timing_sense: "non_unate".into(), when: None, sdf_cond: None, tables: slow.clone() });

        // Pin B has one plain arc and no when arcs, so it must stay timed
        arcs.push(LibArc { related_pin: "B".into(), timing_sense: "non_unate".into(), when: None, sdf_cond: None, tables: slow });
    }
    let output = LibPin { name: "Y".into(), direction: "output".into(), function: Some("(!A&!B)|(A&B)".into()), rise_capacitance: None, fall_capacitance: None, arcs };
    let cell = LibCell { name: "sg13g2_xnor2_1".into(), area: 1.0, pins: vec![input("A"), input("B"), output] };
    let library = Library { name: "ebcor_hand".into(), comment: vec!["Written by tests/paths.rs".into()], header, conditions: "tt_1p20V_25C".into(), process: 1.0, voltage: 1.2, temperature: 25.0, cells: vec![cell] };
    write_liberty(&library).unwrap()
}

#[test]
fn tied_side_input_gives_the_slew_of_its_own_arc() {
    println!("OpenSTA on a two-stage xnor chain with B tied high against the table lookups worked out below");
    let stimulus = xnor_a_with_b_high();
    let reports = time_chain(&xnor_library(), &Chain { name: "xnor2_1_A_Bh".into(), stimulus });

    // Rising input, B high: stage 1 rises into the rise capacitance of stage 2
    //   cell_rise = 0.020 + 0.30 * 0.1 + 4.0 * 0.002 = 0.058, rise_transition = 0.010 + 0.10 * 0.1 + 6.0 * 0.002 = 0.032
    //   stage 2: cell_rise = 0.020 + 0.30 * 0.032 + 4.0 * 0.01 = 0.0696, arrival 0.1276 ns
    // The arc with B low would give a slew of 0.050 + 0.20 * 0.1 + 10.0 * 0.002 = 0.09 and an arrival of 0.145 ns
    let rise = &reports["xnor2_1_A_Bh rise"][0];
    assert_eq!(rise.text(), "in_xnor2_1_A_Bh ^ xnor2_1_A_Bh_s1/A ^ xnor2_1_A_Bh_s1/Y ^ xnor2_1_A_Bh_s2/A ^ xnor2_1_A_Bh_s2/Y ^ out_xnor2_1_A_Bh ^");
    close(rise.points[2].arrival, 0.058, 1e-5);
    close(rise.points[2].slew, 0.032, 1e-5);
    close(rise.arrival, 0.1276, 1e-5);
}

#[test]
fn a_chain_with_tied_side_inputs_leaves_the_default_arc_out() {
    println!("OpenSTA on the xnor chain with B tied high and a slower default arc: still 0.1276 ns from the B arc");
    let reports = time_chain(&xnor_library_with(true), &Chain { name: "xnor2_1_A_Bh".into(), stimulus: xnor_a_with_b_high() });

    // The default arc alone would give stage 1 a rise of 0.130 + 0.30 * 0.1 + 4.0 * 0.002 = 0.168 ns
    let rise = &reports["xnor2_1_A_Bh rise"][0];
    close(rise.points[2].arrival, 0.058, 1e-5);
    close(rise.points[2].slew, 0.032, 1e-5);
    close(rise.arrival, 0.1276, 1e-5);

    // Through B with A high, the plain arc of B holds: 0.130 + 0.30 * 0.1 + 4.0 * 0.002 = 0.168 ns
    let b = ebcor::deck::Stimulus { cell: "sg13g2_xnor2_1".into(), output: "Y".into(), related: "B".into(), side: BTreeMap::from([("A".to_string(), true)]), positive: true };
    let reports = time_chain(&xnor_library_with(true), &Chain { name: "xnor2_1_B_Ah".into(), stimulus: b });
    let rise = &reports["xnor2_1_B_Ah rise"][0];
    close(rise.points[2].arrival, 0.168, 1e-5);
}

#[test]
fn missing_liberty_fails_clearly() {
    println!("a chain timed on a Liberty that is not there");
    let folder = tempfile::tempdir().unwrap();
    let netlist = folder.path().join("chains.v");
    std::fs::write(&netlist, verilog("chains", &[chain_netlist(&chains(&[inverter_info()])[0], 2)])).unwrap();
    let liberty = folder.path().join("ebcor_missing.lib");
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tcl/time_paths.tcl");
    let timing = Timing { liberty: &liberty, netlist: &netlist, top: "chains", mode: "chains", slew: 0.1, load: 0.01, paths: 1, sdf: None, case: None };
    let error = format!("{:#}", time(&script, &timing, &folder.path().join("sta.log")).unwrap_err());
    assert!(error.contains("ebcor_missing.lib does not exist"), "{error}");
}

#[test]
fn chains_take_every_stimulus() {
    println!("xnor2: A with B low (inverting) and B high, then B with A low and A high");
    let xnor = TruthTable { inputs: vec!["A".into(), "B".into()], output: "Y".into(), rows: vec![true, false, false, true] };
    let info = CellInfo { name: "sg13g2_xnor2_1".into(), function: "x".into(), area: 1.0, kit_grid: Grid { slews: vec![], loads: vec![] }, inputs: xnor.inputs.clone(), output: "Y".into(), stimuli: xnor.stimuli("sg13g2_xnor2_1") };
    let found: Vec<(String, bool)> = chains(&[info]).iter().map(|c| (c.name.clone(), c.stimulus.positive)).collect();
    let expected = [("xnor2_1_A_Bl", false), ("xnor2_1_A_Bh", true), ("xnor2_1_B_Al", false), ("xnor2_1_B_Ah", true)];
    assert_eq!(found, expected.map(|(n, p)| (n.to_string(), p)));

    println!("mux2: A0 and A1 under both states of the other data input, then S both ways");
    // inputs A0 A1 S, X = S ? A1 : A0, rows in order of the vector A0 A1 S
    let rows = (0..8).map(|v: usize| if v & 1 == 1 { v >> 1 & 1 == 1 } else { v >> 2 & 1 == 1 }).collect();
    let mux = TruthTable { inputs: vec!["A0".into(), "A1".into(), "S".into()], output: "X".into(), rows };
    let info = CellInfo { name: "sg13g2_mux2_1".into(), function: "x".into(), area: 1.0, kit_grid: Grid { slews: vec![], loads: vec![] }, inputs: mux.inputs.clone(), output: "X".into(), stimuli: mux.stimuli("sg13g2_mux2_1") };
    let found: Vec<(String, bool)> = chains(&[info]).iter().map(|c| (c.name.clone(), c.stimulus.positive)).collect();
    let expected = [
        ("mux2_1_A0_A1l_Sl", true),
        ("mux2_1_A0_A1h_Sl", true),
        ("mux2_1_A1_A0l_Sh", true),
        ("mux2_1_A1_A0h_Sh", true),
        ("mux2_1_S_A0l_A1h", true),
        ("mux2_1_S_A0h_A1l", false),
    ];
    assert_eq!(found, expected.map(|(n, p)| (n.to_string(), p)));

    println!("an inverter: one chain");
    assert_eq!(chains(&[inverter_info()]).len(), 1);
}

#[test]
fn chain_stages_load_each_other_with_sides_tied() {
    println!("three stages of nand2 through A with B tied high");
    let nand = TruthTable { inputs: vec!["A".into(), "B".into()], output: "Y".into(), rows: vec![true, true, true, false] };
    let stimulus = nand.stimuli("sg13g2_nand2_1").remove(0);
    let chain = Chain { name: "nand2_1_A_Bh".into(), stimulus };
    let netlist = chain_netlist(&chain, 3);
    assert_eq!(netlist.inputs, ["in_nand2_1_A_Bh"]);
    assert_eq!(netlist.outputs, ["out_nand2_1_A_Bh"]);
    let connections: Vec<(String, String, String)> = netlist.instances.iter().map(|i| (i.pins["A"].clone(), i.pins["B"].clone(), i.pins["Y"].clone())).collect();
    assert_eq!(
        connections,
        [
            ("in_nand2_1_A_Bh".to_string(), "1'b1".to_string(), "nand2_1_A_Bh_n1".to_string()),
            ("nand2_1_A_Bh_n1".to_string(), "1'b1".to_string(), "nand2_1_A_Bh_n2".to_string()),
            ("nand2_1_A_Bh_n2".to_string(), "1'b1".to_string(), "out_nand2_1_A_Bh".to_string()),
        ]
    );
    let text = verilog("chains", &[netlist]);
    assert!(text.contains("  sg13g2_nand2_1 nand2_1_A_Bh_s2 (.A(nand2_1_A_Bh_n1), .B(1'b1), .Y(nand2_1_A_Bh_n2));"), "{text}");
    assert!(!text.contains("wire 1'b1"), "{text}");
}

fn point(pin: &str, cell: &str, rise: bool, arrival: f64) -> PathPoint {
    PathPoint { pin: pin.into(), cell: cell.into(), rise, slew: 0.05, arrival }
}

fn two_inverters() -> TimedPath {
    let points = vec![
        point("in_inv_2_A", "in", true, 0.0),
        point("inv_2_A_s1/A", "sg13g2_inv_2", true, 0.0),
        point("inv_2_A_s1/Y", "sg13g2_inv_2", false, 0.039),
        point("inv_2_A_s2/A", "sg13g2_inv_2", false, 0.039),
        point("inv_2_A_s2/Y", "sg13g2_inv_2", true, 0.1065),
        point("out_inv_2_A", "out", true, 0.1065),
    ];
    TimedPath { start: "in_inv_2_A".into(), end: "out_inv_2_A".into(), points, arrival: 0.1065 }
}

#[test]
fn path_nets_follow_the_cells() {
    println!("nets of a two-inverter path with their edges");
    let netlist = chain_netlist(&chains(&[inverter_info()])[0], 2);
    let nets = path_nets(&netlist, &two_inverters()).unwrap();
    assert_eq!(nets, [("in_inv_2_A".to_string(), true), ("inv_2_A_n1".to_string(), false), ("out_inv_2_A".to_string(), true)]);

    println!("a path pin on no instance fails");
    let mut wrong = two_inverters();
    wrong.points[2].pin = "inv_2_A_s9/Y".into();
    assert!(path_nets(&netlist, &wrong).is_err());
}

#[test]
fn path_nets_keep_a_net_whose_edge_does_not_change() {
    println!("nets of a two-stage xnor chain with B high, where every point rises");
    let stimulus = xnor_a_with_b_high();
    let netlist = chain_netlist(&Chain { name: "x".into(), stimulus }, 2);
    let cells = [("in_x", "in"), ("x_s1/A", "sg13g2_xnor2_1"), ("x_s1/Y", "sg13g2_xnor2_1"), ("x_s2/A", "sg13g2_xnor2_1"), ("x_s2/Y", "sg13g2_xnor2_1"), ("out_x", "out")];
    let points = cells.iter().map(|(pin, cell)| point(pin, cell, true, 0.0)).collect();
    let path = TimedPath { start: "in_x".into(), end: "out_x".into(), points, arrival: 0.1 };

    // One net for the start and one after each stage, all rising
    let nets = path_nets(&netlist, &path).unwrap();
    assert_eq!(nets, [("in_x".to_string(), true), ("x_n1".to_string(), true), ("out_x".to_string(), true)]);
}

#[test]
fn sdf_read_back_must_give_the_same_worst_path() {
    println!("SDF arrival within rounding, then just past it, then a different path");
    let worst = two_inverters();
    let none = BTreeSet::new();
    let mut read = worst.clone();
    // Six points allow 6 * 0.5e-5 = 3e-5 ns
    read.arrival = worst.arrival + 2.9e-5;
    assert_eq!(check_sdf(&worst, &read, &none).unwrap(), None);
    read.arrival = worst.arrival + 3.1e-5;
    assert!(check_sdf(&worst, &read, &none).is_err());
    read.arrival = worst.arrival;
    read.points[2].rise = true;
    assert!(check_sdf(&worst, &read, &none).is_err());
}

#[test]
fn sdf_difference_through_a_non_unate_pin_is_a_listed_miss() {
    println!("check_sdf: a read-back 0.78 ps later through xnor2_1 A is a miss of 0.780 ps, through a unate pin an error");
    let worst = two_inverters();
    let mut read = worst.clone();
    read.arrival = worst.arrival + 0.00078;
    let pins = worst.points.iter().filter(|p| p.pin.contains('/')).map(|p| format!("{}/{}", p.cell, p.pin.rsplit_once('/').unwrap().1)).collect::<Vec<_>>();
    let input = pins.iter().find(|p| p.ends_with("/A")).unwrap().clone();
    let (figure, reason) = check_sdf(&worst, &read, &BTreeSet::from([input.clone()])).unwrap().unwrap();
    assert!((figure - 0.78).abs() < 1e-9, "{figure}");
    assert!(reason.contains("0.780 ps") && reason.contains(&input), "{reason}");

    // A pin of another cell does not excuse the difference
    assert!(check_sdf(&worst, &read, &BTreeSet::from(["sg13g2_xnor2_1/B".to_string()])).is_err());
}

/// A one-cell path through pin A of a cell, named under a hierarchy prefix, with its arrival in ns.
fn one_cell_path(cell: &str, prefix: &str, arrival: f64) -> TimedPath {
    let points = vec![point("in", "in", true, 0.0), point(&format!("{prefix}s1/A"), cell, true, 0.0), point(&format!("{prefix}s1/Y"), cell, false, arrival), point("out", "out", false, arrival)];
    TimedPath { start: "in".into(), end: "out".into(), points, arrival }
}

#[test]
fn sdf_miss_is_found_on_either_path_and_is_unsigned() {
    println!("check_sdf: the non_unate pin on the read-back path only, a read-back that is earlier, and pins under a hierarchy");
    let xnor_a = BTreeSet::from(["sg13g2_xnor2_1/A".to_string()]);

    // Liberty's worst path is through inv_2, the read-back one through xnor2_1 A, 0.8 ps later
    let (figure, _) = check_sdf(&one_cell_path("sg13g2_inv_2", "u_", 0.1), &one_cell_path("sg13g2_xnor2_1", "x_", 0.1008), &xnor_a).unwrap().unwrap();
    assert!((figure - 0.8).abs() < 1e-9, "{figure}");

    // 0.78 ps earlier gives +0.780
    let (figure, _) = check_sdf(&one_cell_path("sg13g2_xnor2_1", "x_", 0.1), &one_cell_path("sg13g2_xnor2_1", "x_", 0.1 - 0.00078), &xnor_a).unwrap().unwrap();
    assert!((figure - 0.78).abs() < 1e-9, "{figure}");

    // The pin is the last part of a hierarchical name
    assert!(check_sdf(&one_cell_path("sg13g2_xnor2_1", "top/x_", 0.1), &one_cell_path("sg13g2_xnor2_1", "top/x_", 0.1008), &xnor_a).unwrap().is_some());

    // Four points allow 4 * 0.5e-5 ns, and a difference of exactly that passes (computed the same way, so no rounding)
    assert_eq!(check_sdf(&one_cell_path("sg13g2_inv_2", "u_", 0.0), &one_cell_path("sg13g2_inv_2", "u_", 0.5e-5 * 4.0), &BTreeSet::new()).unwrap(), None);
}

#[test]
fn non_unate_pins_are_those_with_both_senses() {
    println!("non_unate_pins: xnor2_1 A and B, mux2_1 S, and no pin of nand2_1");
    let truth = |inputs: &[&str], rows: &[u8]| TruthTable { inputs: inputs.iter().map(|s| s.to_string()).collect(), output: "Y".into(), rows: rows.iter().map(|r| *r == 1).collect() };
    let info = |name: &str, t: TruthTable| CellInfo {
        name: name.into(),
        inputs: t.inputs.clone(),
        output: "Y".into(),
        function: t.function(),
        area: 1.0,
        kit_grid: Grid { slews: vec![0.1], loads: vec![0.01] },
        stimuli: t.stimuli(name),
    };
    let infos = [
        info("sg13g2_xnor2_1", truth(&["A", "B"], &[1, 0, 0, 1])),
        info("sg13g2_mux2_1", truth(&["A0", "A1", "S"], &[0, 0, 0, 1, 1, 0, 1, 1])),
        info("sg13g2_nand2_1", truth(&["A", "B"], &[1, 1, 1, 0])),
    ];
    let pins: Vec<String> = non_unate_pins(&infos).into_iter().collect();
    assert_eq!(pins, ["sg13g2_mux2_1/S", "sg13g2_xnor2_1/A", "sg13g2_xnor2_1/B"]);
}

fn compared(design: &str, sta: f64, spice: f64) -> Compared {
    Compared { point: "p".into(), design: design.into(), path: "x".into(), side: "none".into(), sta, spice, case_sta: None, repeats: Vec::new() }
}

#[test]
fn worst_path_is_the_largest_error_in_size() {
    println!("errors of -8% and +6% in both orders");
    // (0.92 - 1.0) / 1.0 = -8%, (1.06 - 1.0) / 1.0 = +6%
    let slow = compared("a", 0.92, 1.0);
    let fast = compared("b", 1.06, 1.0);
    assert_eq!(worst_path(&[slow.clone(), fast.clone()]).unwrap().design, "a");
    assert_eq!(worst_path(&[fast.clone(), slow.clone()]).unwrap().design, "a");

    println!("+9% and -7% in both orders");
    let high = compared("c", 1.09, 1.0);
    let low = compared("d", 0.93, 1.0);
    assert_eq!(worst_path(&[high.clone(), low.clone()]).unwrap().design, "c");
    assert_eq!(worst_path(&[low, high]).unwrap().design, "c");
    assert!(worst_path(&[]).is_none());
}

#[test]
fn an_error_that_is_no_number_is_the_worst() {
    println!("a path of +2% then one with no OpenSTA delay, in both orders");
    let good = compared("a", 1.02, 1.0);
    let broken = compared("b", f64::NAN, 1.0);
    assert_eq!(worst_path(&[good.clone(), broken.clone()]).unwrap().design, "b");
    assert_eq!(worst_path(&[broken.clone(), good.clone()]).unwrap().design, "b");
    let at = PointPaths { point: "p".into(), compared: vec![good, broken], ..Default::default() };
    assert!(path_gate(&[at]).is_err());
}

#[test]
fn worst_path_keeps_the_first_of_equal_errors() {
    println!("two paths both at +5%, and the first is the worst");
    // (1.05 - 1.0) / 1.0 = +5% for both
    let first = compared("a", 1.05, 1.0);
    let second = compared("b", 1.05, 1.0);
    assert_eq!(worst_path(&[first, second]).unwrap().design, "a");
}

#[test]
fn path_gate_holds_the_ten_percent_bound() {
    let at = |errors: &[(f64, f64)]| adder_point(errors.iter().map(|(s, n)| compared("a", *s, *n)).collect());

    println!("9.9% meets the bound and 10.1% misses it, either sign");
    assert!(path_gate(&[at(&[(1.099, 1.0), (0.95, 1.0)])]).is_ok());
    assert!(path_gate(&[at(&[(0.95, 1.0), (1.101, 1.0)])]).is_err());
    assert!(path_gate(&[at(&[(0.899, 1.0)])]).is_err());

    println!("a point with no compared path, no point at all, and a NaN delay fail");
    assert!(path_gate(&[PointPaths { point: "p".into(), ..Default::default() }]).is_err());
    assert!(path_gate(&[]).is_err());
    assert!(path_gate(&[at(&[(f64::NAN, 1.0)])]).is_err());
}

#[test]
fn path_gate_meets_an_error_of_exactly_ten_percent() {
    println!("errors of exactly +10% and -10% meet the bound");
    // (11 - 10) / 10 = 0.1 and (9 - 10) / 10 = -0.1, both rounded to the double of PATH_BOUND
    let at = adder_point(vec![compared("a", 11.0, 10.0), compared("b", 9.0, 10.0)]);
    assert!(path_gate(&[at]).is_ok());
}

#[test]
fn liberty_logic_puts_the_first_input_highest() {
    println!("liberty_logic gives Y = A&!B over inputs A B as true at row 2 alone");
    let text = "library (hand) {\n  cell (andnot) {\n    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n    pin (Y) { direction : output; function : \"A&!B\"; }\n  }\n}\n";

    // Row 2 is A = 1 and B = 0, the one row where A & !B holds
    let logic = liberty_logic(&ebcor::mapping::read_cells(text).unwrap()).unwrap();
    assert_eq!(logic["andnot"].rows, [false, false, true, false]);
}

#[test]
fn yosys_log_fails_on_errors_and_warnings() {
    println!("a Yosys log with ABC's note on latches passes, and an error or a warning fails with its line");
    assert!(check_yosys_log("ABC: Warning: The network is combinational.\nEnd of script.\n").is_ok());
    let error = format!("{:#}", check_yosys_log("Executing ABC.\nERROR: Can't open the liberty file.\n").unwrap_err());
    assert!(error.contains("line 2"), "{error}");
    assert!(check_yosys_log("Warning: wire x is used but has no driver.\n").is_err());
}

#[test]
fn unmapped_adder_needs_its_row() {
    use ebcor::pending::{Miss, own_keys, pending_faults};
    println!("an adder miss has no figure, so its row is matched by key alone");
    let miss = Miss { key: "ebcor:sample:adder:verify_1p15V_35C".into(), figure: f64::NAN, reason: "no buffer".into() };
    let own = own_keys("sample", &[]);
    assert!(own.contains(&"ebcor:sample:adder:".to_string()));
    let listed = "ebcor:sample:adder:verify_1p15V_35C  the library holds no buffer with timing arcs\n";
    assert!(pending_faults(std::slice::from_ref(&miss), listed, &own).is_empty());
    assert_eq!(pending_faults(&[miss], "", &own), ["ebcor:sample:adder:verify_1p15V_35C is not listed"]);

    println!("a row for an adder that was mapped stands for no miss");
    assert_eq!(pending_faults(&[], listed, &own), ["ebcor:sample:adder:verify_1p15V_35C stands for no miss of this run"]);
}

#[test]
fn garbled_library_fails_where_an_unmappable_one_is_refused() {
    use ebcor::stages::paths::adder_library;
    let folder = tempfile::tempdir().unwrap();

    println!("a library of one inverter is read and refused with both missing roles named");
    let inverter = folder.path().join("ebcor_inv.lib");
    std::fs::write(&inverter, inverter_library()).unwrap();
    let (cells, refused) = adder_library(&inverter).unwrap();
    assert_eq!(cells.len(), 1);
    let refused = refused.unwrap();
    assert!(refused.ends_with("cannot be mapped by ABC because it holds no two-input NAND and no buffer with timing arcs"), "{refused}");

    println!("the same library cut in the middle fails, and is no miss to list");
    let text = inverter_library();
    let cut = folder.path().join("ebcor_cut.lib");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    assert!(adder_library(&cut).is_err());
    assert!(adder_library(&folder.path().join("ebcor_none.lib")).is_err());

    println!("a committed flight library is mapped");
    let flight = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/flight/ebcor_flight_1p00V_m55C.lib");
    let (cells, refused) = adder_library(&flight).unwrap();
    assert_eq!((cells.len(), refused), (7, None));
}

// adder paths timed under their own vector

/// An inverter into xnor2_1 A, with the inverter of `inverter_library` and an xnor whose arc with
/// B high is faster than its arc with B low at every entry, and whose default arc is the slower (B low) one, as Ebcor writes it.
fn pair_library() -> String {
    let kit = Kit::open("ihp-sg13g2").unwrap();
    let header = read_header(&std::fs::read_to_string(kit.liberty_path("typ_1p20V_25C")).unwrap()).unwrap();
    let input = |name: &str| LibPin { name: name.into(), direction: "input".into(), function: None, rise_capacitance: Some(0.002), fall_capacitance: Some(0.003), arcs: Vec::new() };
    let inverter_tables = vec![linear(0.020, 0.30, 4.0), linear(0.010, 0.20, 3.0), linear(0.010, 0.10, 6.0), linear(0.005, 0.05, 5.0)];
    let inverter_arc = LibArc { related_pin: "A".into(), timing_sense: "negative_unate".into(), when: None, sdf_cond: None, tables: inverter_tables };
    let inverter_out = LibPin { name: "Y".into(), direction: "output".into(), function: Some("!A".into()), rise_capacitance: None, fall_capacitance: None, arcs: vec![inverter_arc] };
    let inverter = LibCell { name: "sg13g2_inv_2".into(), area: 7.2576, pins: vec![input("A"), inverter_out] };

    let high = vec![linear(0.020, 0.30, 4.0), linear(0.010, 0.20, 3.0), linear(0.010, 0.10, 6.0), linear(0.005, 0.05, 5.0)];
    let low = vec![linear(0.030, 0.30, 4.0), linear(0.020, 0.20, 3.0), linear(0.050, 0.20, 10.0), linear(0.040, 0.20, 10.0)];
    let arc = |pin: &str, sense: &str, when: Option<&str>, cond: Option<&str>, tables: &Vec<Table>| LibArc {
        related_pin: pin.into(),
        timing_sense: sense.into(),
        when: when.map(str::to_string),
        sdf_cond: cond.map(str::to_string),
        tables: tables.clone(),
    };
    let arcs = vec![
        arc("A", "negative_unate", Some("!B"), Some("B == 1'b0"), &low),
        arc("A", "positive_unate", Some("B"), Some("B == 1'b1"), &high),
        arc("A", "non_unate", None, None, &low),
        arc("B", "non_unate", None, None, &low),
    ];
    let xnor_out = LibPin { name: "Y".into(), direction: "output".into(), function: Some("(!A&!B)|(A&B)".into()), rise_capacitance: None, fall_capacitance: None, arcs };
    let xnor = LibCell { name: "sg13g2_xnor2_1".into(), area: 1.0, pins: vec![input("A"), input("B"), xnor_out] };
    let library = Library { name: "ebcor_hand".into(), comment: vec!["Written by tests/paths.rs".into()], header, conditions: "tt_1p20V_25C".into(), process: 1.0, voltage: 1.2, temperature: 25.0, cells: vec![inverter, xnor] };
    write_liberty(&library).unwrap()
}

const PAIR: &str = "module pair (a, b, y);\n  input a;\n  input b;\n  output y;\n  wire n1;\n  wire n2;\n  sg13g2_inv_2 u1 (.A(a), .Y(n1));\n  sg13g2_xnor2_1 u2 (.A(n1), .B(b), .Y(n2));\n  sg13g2_inv_2 u3 (.A(n2), .Y(y));\nendmodule\n";

/// The path a rise through u1, u2 A and u3, with the edge given at the xnor's output.
fn pair_path(rise_out: bool) -> TimedPath {
    let points = vec![
        point("a", "in", true, 0.0),
        point("u1/A", "sg13g2_inv_2", true, 0.0),
        point("u1/Y", "sg13g2_inv_2", false, 0.0),
        point("u2/A", "sg13g2_xnor2_1", false, 0.0),
        point("u2/Y", "sg13g2_xnor2_1", rise_out, 0.0),
        point("u3/A", "sg13g2_inv_2", rise_out, 0.0),
        point("u3/Y", "sg13g2_inv_2", !rise_out, 0.0),
        point("y", "out", !rise_out, 0.0),
    ];
    TimedPath { start: "a".into(), end: "y".into(), points, arrival: 0.0 }
}

/// OpenSTA's arrival of the path with the given constants, at 0.1 ns and 0.01 pF.
fn time_pair(constants: &[(String, bool)], path: &TimedPath) -> anyhow::Result<f64> {
    let folder = tempfile::tempdir().unwrap();
    let liberty = folder.path().join("ebcor_hand.lib");
    std::fs::write(&liberty, pair_library()).unwrap();
    let netlist = folder.path().join("pair.v");
    std::fs::write(&netlist, PAIR).unwrap();
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tcl/time_paths.tcl");
    let timing = Timing { liberty: &liberty, netlist: &netlist, top: "pair", mode: "case", slew: 0.1, load: 0.01, paths: 1, sdf: None, case: Some(Case { constants, path }) };
    time_under_vector(&script, timing, &folder.path().join("sta.log"))
}

#[test]
fn under_its_vector_a_path_takes_its_when_arc_and_by_default_the_larger_state() {
    println!("OpenSTA on inv_2, xnor2_1 A and inv_2: B constant takes the when arc, no constant the default arc");
    // Stage 1, a rising: inv_2 falls into the xnor's A fall capacitance of 0.003 pF
    //   cell_fall = 0.010 + 0.20 * 0.1 + 3.0 * 0.003 = 0.039, fall_transition = 0.005 + 0.05 * 0.1 + 5.0 * 0.003 = 0.025
    // Stage 2 at 0.025 ns into the last inverter's fall capacitance, 0.003 pF, A falling:
    //   B high: cell_fall = 0.010 + 0.20 * 0.025 + 3.0 * 0.003 = 0.024, fall_transition = 0.005 + 0.05 * 0.025 + 5.0 * 0.003 = 0.02125
    //   default (the B-low tables): cell_fall = 0.020 + 0.005 + 0.009 = 0.034, fall_transition = 0.040 + 0.20 * 0.025 + 10.0 * 0.003 = 0.075
    // Stage 3 rises into 0.01 pF: cell_rise = 0.020 + 0.30 * slew + 4.0 * 0.01
    //   under B high: 0.039 + 0.024 + (0.020 + 0.006375 + 0.04) = 0.129375 ns
    //   by default, the larger arc's delay, and the largest slew at Y over every arc, B's plain arc
    //   from its own 0.1 ns ramp included (0.040 + 0.20 * 0.1 + 10.0 * 0.003 = 0.09):
    //   0.039 + 0.034 + (0.020 + 0.30 * 0.09 + 0.04) = 0.16 ns
    // Under B high, the slew of B's arc reaching stage 3 would give 0.063 + 0.087 = 0.15 ns
    let high = [("b".to_string(), true)];
    let low = [("b".to_string(), false)];
    close(time_pair(&high, &pair_path(false)).unwrap(), 0.129375, 1e-5);
    close(time_pair(&[], &pair_path(false)).unwrap(), 0.16, 1e-5);

    // B low, the xnor's output rising into the rise capacitance of 0.002 pF:
    //   cell_rise = 0.030 + 0.30 * 0.025 + 4.0 * 0.002 = 0.0455, rise_transition = 0.050 + 0.20 * 0.025 + 10.0 * 0.002 = 0.075
    //   stage 3 falls: cell_fall = 0.010 + 0.20 * 0.075 + 3.0 * 0.01 = 0.055, arrival 0.039 + 0.0455 + 0.055 = 0.1395 ns
    close(time_pair(&low, &pair_path(true)).unwrap(), 0.1395, 1e-5);

    // The edge that the vector does not carry has no path under it
    let err = format!("{:#}", time_pair(&high, &pair_path(true)).unwrap_err());
    assert!(err.contains("No paths found"), "{err}");
}

#[test]
fn a_vector_must_set_every_other_primary_input() {
    println!("case_constants: the inputs but the start in netlist order; an unset input or a stray one fails by name");
    let inputs: Vec<String> = ["a[0]", "b[0]", "a[1]", "cin"].iter().map(|s| s.to_string()).collect();
    let vector = BTreeMap::from([("cin".to_string(), true), ("a[1]".to_string(), false), ("b[0]".to_string(), true)]);
    let constants = case_constants(&inputs, "a[0]", &vector).unwrap();
    assert_eq!(constants, [("b[0]".to_string(), true), ("a[1]".to_string(), false), ("cin".to_string(), true)]);

    let mut short = vector.clone();
    short.remove("a[1]");
    let err = format!("{:#}", case_constants(&inputs, "a[0]", &short).unwrap_err());
    assert!(err.contains("leaves primary input a[1] unset"), "{err}");
    let mut stray = vector.clone();
    stray.insert("a[0]".to_string(), true);
    assert!(format!("{:#}", case_constants(&inputs, "a[0]", &stray).unwrap_err()).contains("sets a[0]"));
    stray.remove("a[0]");
    stray.insert("d".to_string(), true);
    assert!(format!("{:#}", case_constants(&inputs, "a[0]", &stray).unwrap_err()).contains("sets d"));
    assert!(case_constants(&inputs, "x", &vector).is_err());
}

fn adder(sta: f64, case_sta: Option<f64>, spice: f64) -> Compared {
    Compared { point: "p".into(), design: "adder4".into(), path: format!("{sta} {case_sta:?}"), side: "cin=1".into(), sta, spice, case_sta, repeats: Vec::new() }
}

/// An adder path of no error with a path text of its own.
fn exact_adder(n: usize) -> Compared {
    Compared { path: format!("exact {n}"), ..adder(1.0, Some(1.0), 1.0) }
}

/// A point whose adder compares the given paths and enough exact ones for five in all.
fn adder_point(mut compared: Vec<Compared>) -> PointPaths {
    let given = compared.iter().filter(|c| c.design == "adder4").count();
    compared.extend((given..5).map(exact_adder));
    PointPaths { point: "p".into(), compared, ..Default::default() }
}

#[test]
fn path_gate_holds_the_bound_under_the_vector_too() {
    let at = adder_point;

    println!("default timing +9.9% and under the vector +10.1% misses; +9.9% under both meets; either order");
    assert!(path_gate(&[at(vec![adder(1.099, Some(1.099), 1.0), adder(1.0, Some(1.0), 1.0)])]).is_ok());
    assert!(path_gate(&[at(vec![adder(1.099, Some(1.101), 1.0), adder(1.0, Some(1.0), 1.0)])]).is_err());
    assert!(path_gate(&[at(vec![adder(1.0, Some(1.0), 1.0), adder(1.099, Some(0.899), 1.0)])]).is_err());
    assert!(path_gate(&[at(vec![adder(1.0, Some(f64::NAN), 1.0)])]).is_err());

    println!("an adder path that was not timed under its vector leaves the gate undecided");
    let err = path_gate(&[at(vec![adder(1.0, None, 1.0)])]).unwrap_err().to_string();
    assert!(err.contains("not timed under its own vector"), "{err}");

    println!("the worst path under the vector is the larger error in size, in both orders");
    let (small, large) = (adder(1.0, Some(1.02), 1.0), adder(1.0, Some(0.95), 1.0));
    assert_eq!(worst_case_path(&[small.clone(), large.clone()]).unwrap().case_sta, Some(0.95));
    assert_eq!(worst_case_path(&[large, small]).unwrap().case_sta, Some(0.95));
    assert!(worst_case_path(&[compared("chain", 1.0, 1.0)]).is_none());
}

/// OpenSTA's report of a path from a through one xnor2_1 to y, arriving at the given time.
fn xnor_row(start: &str, instance: &str, rise: bool, arrival: f64) -> String {
    let (edge, out) = if rise { ("^", "v") } else { ("v", "^") };
    format!(
        "Startpoint: {start} (input port clocked by virtual)
Endpoint: y (output port clocked by virtual)
Path Group: virtual
Path Type: max

       Cap       Slew      Delay       Time   Description
-----------------------------------------------------------------------------------
              0.00000    0.00000    0.00000   clock virtual (rise edge)
                         0.00000    0.00000   clock network delay (ideal)
                         0.00000    0.00000 {edge} input external delay
   0.00300    0.10000    0.00000    0.00000 {edge} {start} (in)
              0.10000    0.00000    0.00000 {edge} {instance}/A (sg13g2_xnor2_1)
   0.01000    0.05000 {arrival:10.5} {arrival:10.5} {out} {instance}/Y (sg13g2_xnor2_1)
              0.05000    0.00000 {arrival:10.5} {out} y (out)
                                 {arrival:10.5}   data arrival time

              0.00000 1000.00000 1000.00000   clock virtual (rise edge)
                                 1000.00000   data required time
-----------------------------------------------------------------------------------
                                  999.90000   slack (MET)

"
    )
}

fn adder_report(rows: &[String]) -> Vec<TimedPath> {
    let text = format!("ebcor report begin adder\n{}ebcor report end adder\nebcor time_paths done\n", rows.concat());
    ebcor::sta::parse_output(&text).unwrap().remove("adder").unwrap()
}

#[test]
fn a_pin_path_through_two_arcs_of_one_cell_counts_once_with_its_larger_arrival() {
    println!("a ^ x1/A ^ x1/Y v y v through the arcs of B low (0.08100 ns) and B high (0.07300 ns), in both orders, and a v at 0.07500 ns");
    let high_first = [xnor_row("a", "x1", true, 0.081), xnor_row("a", "x1", true, 0.073), xnor_row("a", "x1", false, 0.075)];
    let low_first = [xnor_row("a", "x1", true, 0.073), xnor_row("a", "x1", false, 0.075), xnor_row("a", "x1", true, 0.081)];
    for rows in [&high_first, &low_first] {
        let distinct = distinct_paths(&adder_report(rows));
        assert_eq!(distinct.len(), 2);
        assert_eq!(distinct[0].path.text(), "a ^ x1/A ^ x1/Y v y v");
        assert_eq!(distinct[0].path.arrival, 0.081);
        assert_eq!(distinct[0].repeats, [0.073]);
        assert_eq!(distinct[0].rows(), 2);
        assert_eq!(distinct[1].path.text(), "a v x1/A v x1/Y ^ y ^");
        assert_eq!(distinct[1].path.arrival, 0.075);
        assert!(distinct[1].repeats.is_empty());
    }

    println!("the same pins with another edge at the output are another path");
    let distinct = distinct_paths(&adder_report(&[xnor_row("a", "x1", true, 0.081), xnor_row("b", "x1", true, 0.081)]));
    assert_eq!(distinct.len(), 2);
}

/// A sensitisation that finds a vector for every path whose start is not listed as false.
fn by_start<'a>(false_starts: &'a [&'a str]) -> impl FnMut(&TimedPath) -> anyhow::Result<Sensitisation> + 'a {
    move |path: &TimedPath| {
        let vector = (!false_starts.contains(&path.start.as_str())).then(|| BTreeMap::from([("cin".to_string(), true)]));
        Ok(Sensitisation { vector, tried: 1, switching: 0, steady: 0 })
    }
}

#[test]
fn five_distinct_true_paths_are_taken_past_repeats_and_false_paths() {
    println!("rows: a1 twice, f false, then a2..a5; repeats and the false path are not counted");
    let rows: Vec<String> = [("a1", 0.09), ("a1", 0.089), ("f", 0.088), ("a2", 0.087), ("a3", 0.086), ("a2", 0.0855), ("a4", 0.085), ("a5", 0.084), ("a6", 0.083)]
        .iter()
        .map(|(start, arrival)| xnor_row(start, "x1", true, *arrival))
        .collect();
    let distinct = distinct_paths(&adder_report(&rows));
    assert_eq!(distinct.len(), 7);
    let selection = select_true(&distinct, 5, by_start(&["f"])).unwrap();
    let starts: Vec<&str> = selection.chosen.iter().map(|(p, _)| p.path.start.as_str()).collect();
    assert_eq!(starts, ["a1", "a2", "a3", "a4", "a5"]);
    assert_eq!(selection.chosen[0].0.repeats, [0.089]);
    assert_eq!(selection.chosen[1].0.repeats, [0.0855]);
    assert_eq!(selection.false_paths.len(), 1);
    assert_eq!(selection.false_paths[0].0.path.start, "f");
}

#[test]
fn four_distinct_true_paths_fail_with_their_names() {
    println!("a1..a4 true, a1 repeated twice more, f false: four distinct true paths in seven rows");
    let rows: Vec<String> = [("a1", 0.09), ("a1", 0.089), ("a2", 0.088), ("a1", 0.087), ("f", 0.086), ("a3", 0.085), ("a4", 0.084)]
        .iter()
        .map(|(start, arrival)| xnor_row(start, "x1", true, *arrival))
        .collect();
    let distinct = distinct_paths(&adder_report(&rows));
    let error = format!("{:#}", select_true(&distinct, 5, by_start(&["f"])).unwrap_err());
    assert!(error.contains("only 4 of the 5 distinct paths in OpenSTA's 7 rows are true"), "{error}");
    for start in ["a1", "a2", "a3", "a4"] {
        assert!(error.contains(&format!("{start} ^ x1/A ^ x1/Y v y v")), "{error}");
    }
    assert!(error.contains("false: f ^ x1/A ^ x1/Y v y v (1 vector tried"), "{error}");

    println!("a sensitisation that fails names its path");
    let error = format!("{:#}", select_true(&distinct, 5, |_: &TimedPath| -> anyhow::Result<Sensitisation> { anyhow::bail!("no net") }).unwrap_err());
    assert!(error.contains("sensitising a1 ^ x1/A ^ x1/Y v y v"), "{error}");
}

#[test]
fn path_gate_needs_five_distinct_adder_paths() {
    println!("five adder rows of which two are the same path leave the gate undecided");
    let mut repeated = adder_point(Vec::new());
    repeated.compared[4].path = repeated.compared[3].path.clone();
    let error = path_gate(&[repeated]).unwrap_err().to_string();
    assert!(error.contains("5 adder paths of which 4 are distinct"), "{error}");

    println!("four distinct adder paths leave it undecided, five meet it");
    let mut four = adder_point(Vec::new());
    four.compared.pop();
    assert!(path_gate(&[four]).is_err());
    assert!(path_gate(&[adder_point(Vec::new())]).is_ok());

    println!("a point whose adder was not mapped is judged on its chains");
    let unmapped = PointPaths { point: "p".into(), compared: vec![compared("chain a", 1.0, 1.0)], unmapped: Some("no buffer".into()), ..Default::default() };
    assert!(path_gate(&[unmapped]).is_ok());
}
