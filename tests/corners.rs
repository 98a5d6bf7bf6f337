// Process corners and the joint basis

use ebcor::deck::{Point, StepRule, Stimulus};
use ebcor::flow::Target;
use ebcor::model::{Family, Model, check_basis, model_file, rebuild, rows_of, select};
use ebcor::pending::{Miss, arc_prefix, joint_keys, own_keys, pending_faults};
use ebcor::pipeline::omissions;
use ebcor::pod;
use ebcor::score::Worst;
use ebcor::stages::train::{family, interior_columns, snapshot_matrix};
use ebcor::stages::verify::{Verification, misses};
use ebcor::table::{Entry, Grid, KINDS, error_in_bounds};
use std::collections::BTreeMap;

fn inverter() -> Stimulus {
    Stimulus { cell: "sg13g2_inv_2".into(), output: "Y".into(), related: "A".into(), side: BTreeMap::new(), positive: false }
}

/// One stimulus on a 2 by 3 grid, six entries.
fn grid() -> Grid {
    Grid { slews: vec![0.0186, 0.4851], loads: vec![0.001, 0.0234, 0.1872] }
}

fn model(process: &str, snapshots: &[&str], families: Vec<Family>) -> Model {
    let grids = vec![grid()];
    Model {
        run: "corners-test".into(),
        digest: "none".into(),
        process: process.into(),
        snapshots: snapshots.iter().map(|s| s.to_string()).collect(),
        step: StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 },
        stimuli: vec![inverter()],
        rows: rows_of(&grids),
        grids,
        training: snapshots.iter().map(|p| Point { process: p.to_string(), vdd: 1.2, temp: 25.0 }).collect(),
        reference: 0,
        interior: Vec::new(),
        families,
        cell_families: Vec::new(),
    }
}

fn same(value: f64) -> Entry {
    Entry { cell_rise: value, cell_fall: value, rise_transition: value, fall_transition: value }
}

// basis selection

#[test]
fn a_target_at_ss_uses_the_joint_basis() {
    eprintln!("select: ss takes the joint basis, tt its own, ff with no basis is refused by name");
    let models = [model("tt", &["tt"], Vec::new()), model("ss", &["tt", "ss", "ff"], Vec::new())];
    let ss = select(&models, "ss").unwrap();
    assert_eq!((ss.process.as_str(), ss.basis().as_str()), ("ss", "joint"));
    assert_eq!(ss.basis_label(), "joint (tt, ss, ff)");
    assert_eq!(select(&models, "tt").unwrap().basis(), "tt");

    // A process without a basis
    let error = select(&models, "ff").unwrap_err().to_string();
    assert!(error.contains("no basis serves process ff") && error.contains("tt, ss"), "{error}");
    assert!(select(&[], "tt").unwrap_err().to_string().contains("no process"));

    // Each process has its own file, the flow's own keeps model.json
    assert_eq!(model_file("tt", "tt"), "model.json");
    assert_eq!(model_file("tt", "ss"), "model_ss.json");
}

#[test]
fn a_basis_file_with_a_garbled_process_fails() {
    eprintln!("check_basis: a wrong, unknown, missing or mistyped process field fails");
    let joint = model("ss", &["tt", "ss", "ff"], Vec::new());
    let text = serde_json::to_string(&joint).unwrap();
    let read = |text: &str| serde_json::from_str::<Model>(text).map_err(anyhow::Error::from).and_then(|m| check_basis(&m, "ss").map(|_| m));
    assert!(read(&text).is_ok());

    // An unknown corner, a number, and no field at all
    let unknown = read(&text.replace("\"process\":\"ss\"", "\"process\":\"nokit\"")).unwrap_err().to_string();
    assert!(unknown.contains("nokit"), "{unknown}");
    assert!(read(&text.replace("\"process\":\"ss\"", "\"process\":7")).is_err());
    assert!(read(&text.replace("\"process\":\"ss\",", "")).is_err());

    // A file of another process, a basis with no snapshot of its own process, and a stray training point
    let other = check_basis(&joint, "ff").unwrap_err().to_string();
    assert!(other.contains("serves process ss") && other.contains("loaded for ff"), "{other}");
    assert!(check_basis(&model("ss", &["tt"], Vec::new()), "ss").is_err());
    let mut stray = model("ss", &["tt", "ss"], Vec::new());
    stray.training.push(Point { process: "ff".into(), vdd: 1.2, temp: 25.0 });
    assert!(check_basis(&stray, "ss").unwrap_err().to_string().contains("outside its snapshot processes"));
}

// joint basis

/// Six entries in ns: a tt shape and a second tt direction, and an ss shape outside both.
const TT_SHAPE: [f64; 6] = [0.10, 0.20, 0.30, 0.40, 0.50, 0.60];
const SECOND: [f64; 6] = [0.30, 0.00, 0.30, 0.00, 0.30, 0.00];
const SS_SHAPE: [f64; 6] = [0.60, 0.50, 0.40, 0.30, 0.20, 0.10];

fn column(shape: &[f64; 6], factor: f64) -> Vec<Entry> {
    (0..6).map(|r| same(shape[r] + factor * SECOND[r])).collect()
}

fn families(columns: &[Vec<Entry>], interior: &[usize]) -> Vec<Family> {
    KINDS
        .iter()
        .enumerate()
        .map(|(kind, name)| {
            let x = snapshot_matrix(columns, 6, kind);
            family(name, name, &x, pod::tolerances(&x, 1), interior, 16).unwrap()
        })
        .collect()
}

/// Rebuilds a column from its own values at the DEIM rows, as a prediction does, and gives the worst error in units of the bound.
fn rebuild_error(model: &Model, truth: &[Entry]) -> f64 {
    let measured: BTreeMap<usize, Entry> = ebcor::model::deim_rows(model).into_iter().map(|r| (r, truth[r])).collect();
    let rebuilt = rebuild(model, &measured).unwrap();
    rebuilt.iter().zip(truth).map(|(value, reference)| (0..4).map(|k| error_in_bounds(value.get(k), reference.get(k))).fold(0.0, f64::max)).fold(0.0, f64::max)
}

#[test]
fn the_joint_basis_rebuilds_either_process_and_the_own_basis_does_not() {
    eprintln!("joint basis: tt columns span two shapes, ss columns a third; full order rebuilds an unseen column of either");

    // Three tt columns, then three ss columns, each block with one interior column
    let tt: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&TT_SHAPE, *f)).collect();
    let ss: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&SS_SHAPE, *f)).collect();
    let all: Vec<Vec<Entry>> = tt.iter().chain(&ss).cloned().collect();
    let own = model("tt", &["tt"], families(&tt, &[1]));
    let joint = model("ss", &["tt", "ss"], families(&all, &[1, 4]));

    // Span {tt shape, second} needs two modes, and the ss shape adds a third
    assert!(own.families.iter().all(|f| f.k == 2 && f.met), "{:?}", own.families.iter().map(|f| f.k).collect::<Vec<_>>());
    assert!(joint.families.iter().all(|f| f.k == 3 && f.met), "{:?}", joint.families.iter().map(|f| f.k).collect::<Vec<_>>());

    // Unseen columns of both processes, between the training factors
    let tt_unseen = column(&TT_SHAPE, 0.5);
    let ss_unseen = column(&SS_SHAPE, 1.5);
    let joint_tt = rebuild_error(&joint, &tt_unseen);
    let joint_ss = rebuild_error(&joint, &ss_unseen);
    eprintln!("joint basis: worst error {joint_tt:.2e} at tt and {joint_ss:.2e} at ss, in units of the bound");
    assert!(joint_tt < 1e-9 && joint_ss < 1e-9, "the joint basis does not rebuild exactly ({joint_tt}, {joint_ss})");
    assert!(rebuild_error(&own, &tt_unseen) < 1e-9);

    // The ss shape lies outside the tt span, so the own basis misses it by far more than the bound
    let own_ss = rebuild_error(&own, &ss_unseen);
    eprintln!("own basis at ss: worst error {own_ss:.3} of the bound");
    assert!(own_ss > 1.0, "the tt basis rebuilt an ss column within {own_ss} of the bound");
}

#[test]
fn interior_columns_of_each_process_block() {
    eprintln!("interior_columns: 5 supplies by 4 temperatures, second block offset by 20");
    assert_eq!(interior_columns(5, 4, 0), [5, 6, 9, 10, 13, 14]);
    assert_eq!(interior_columns(5, 4, 20), [25, 26, 29, 30, 33, 34]);
}

// arcs left out at one process

fn worst(name: &str, on_grid: f64) -> Worst {
    Worst { name: name.into(), on_grid, on_grid_at: "on".into(), off_grid: 0.1, off_grid_at: "off".into() }
}

fn verification(target: &str, process: &str, arcs: Vec<Worst>) -> Verification {
    Verification {
        target: target.into(),
        process: process.into(),
        basis: if process == "tt" { "tt".into() } else { "joint".into() },
        unseen: 0,
        worst_on_grid: 0.0,
        worst_on_grid_at: String::new(),
        centres: 0,
        worst_off_grid: 0.0,
        worst_off_grid_at: String::new(),
        full_point_runs: 0,
        prediction_runs: 0,
        arcs,
        compared: 0,
        histograms: Vec::new(),
        uniform: None,
        per_cell: None,
        own_basis: None,
    }
}

fn three_bases() -> Vec<Model> {
    vec![model("tt", &["tt"], Vec::new()), model("ss", &["tt", "ss", "ff"], Vec::new()), model("ff", &["tt", "ss", "ff"], Vec::new())]
}

#[test]
fn an_arc_that_misses_at_ss_is_left_out_at_ss_only() {
    eprintln!("misses: 1.001 at slow_a is an ss row, 1.000 at tt and ff is none, in both orders");
    let arc = "sg13g2_inv_2/A";
    let tt = verification("verify_a", "tt", vec![worst(arc, 1.0)]);
    let ss = verification("slow_a", "ss", vec![worst(arc, 1.001)]);
    let ff = verification("fast_a", "ff", vec![worst(arc, 0.2)]);
    for order in [vec![tt.clone(), ss.clone(), ff.clone()], vec![ff.clone(), ss.clone(), tt.clone()]] {
        let found = misses("flight", &[], &three_bases(), &order);
        assert_eq!(found.len(), 1, "{found:?}");
        assert_eq!(found[0].key, "ebcor:flight:ss:arc:sg13g2_inv_2/A");
        assert_eq!(found[0].figure, 1.001);
        assert!(found[0].reason.contains("every ss library") && found[0].reason.contains("slow_a"), "{}", found[0].reason);
    }

    // The same figure at tt takes the own key
    let found = misses("flight", &[], &three_bases(), &[verification("verify_a", "tt", vec![worst(arc, 1.001)]), ss.clone()]);
    let keys: Vec<&str> = found.iter().map(|m| m.key.as_str()).collect();
    assert_eq!(keys, ["ebcor:flight:arc:sg13g2_inv_2/A", "ebcor:flight:ss:arc:sg13g2_inv_2/A"]);
    assert_eq!(arc_prefix("flight", "tt", "ff"), "ebcor:flight:ff:arc:");
}

#[test]
fn a_joint_family_is_listed_once() {
    eprintln!("misses: the joint basis serves ss and ff, and an unmet family of it gives one joint row");
    let mut unmet = Family { kind: "cell_fall".into(), k: 16, met: false, worst_by_k: vec![0.5; 16], energy: 0.99, amplification: 3.0, tolerances: Vec::new(), basis: Vec::new(), indices: Vec::new() };
    let mut models = three_bases();
    models[1].families.push(unmet.clone());
    models[2].families.push(unmet.clone());
    let found = misses("flight", &[], &models, &[]);
    assert_eq!(found.iter().map(|m| m.key.as_str()).collect::<Vec<_>>(), ["ebcor:flight:joint:family:cell_fall"]);

    // An unmet family of the own basis keeps its own key
    unmet.kind = "cell_rise".into();
    models[0].families.push(unmet);
    let keys: Vec<String> = misses("flight", &[], &models, &[]).into_iter().map(|m| m.key).collect();
    assert_eq!(keys, ["ebcor:flight:family:cell_rise", "ebcor:flight:joint:family:cell_fall"]);
}

#[test]
fn joint_rows_are_owned_by_the_flow() {
    eprintln!("pending_faults: a joint row with no miss is stale, one with its miss and figure stands");
    let mut own = own_keys("flight", &[]);
    own.extend(joint_keys("flight", &["ss".into(), "ff".into()]));
    let row = "ebcor:flight:ss:arc:sg13g2_inv_2/A  left out at ss, 1.001 of the bound\n";
    assert_eq!(pending_faults(&[], row, &own), ["ebcor:flight:ss:arc:sg13g2_inv_2/A stands for no miss of this run"]);
    let miss = Miss { key: "ebcor:flight:ss:arc:sg13g2_inv_2/A".into(), figure: 1.001, reason: String::new() };
    assert!(pending_faults(std::slice::from_ref(&miss), row, &own).is_empty());
    assert_eq!(pending_faults(&[], "ebcor:flight:joint:family:cell_fall  0.500\n", &own).len(), 1);

    // Without joint processes the flow owns no such rows
    assert!(joint_keys("sample", &[]).is_empty());
    assert!(pending_faults(&[], row, &own_keys("flight", &[])).is_empty());
}

fn target(name: &str, process: &str) -> Target {
    Target { name: name.into(), point: Point { process: process.into(), vdd: 1.0, temp: -55.0 } }
}

#[test]
fn a_cell_left_out_at_ff_gets_rows_at_the_ff_corners_only() {
    eprintln!("omissions: inv_2's one arc missing at ff leaves it out of ff, with a present row at each ff corner");
    let targets = [target("verify_a", "tt"), target("slow_a", "ss"), target("fast_a", "ff"), target("fast_b", "ff")];
    let mut missed = vec![Miss { key: "ebcor:flight:ff:arc:sg13g2_inv_2/A".into(), figure: 1.5, reason: String::new() }];
    let omitted = omissions("flight", &three_bases(), &targets, &mut missed);
    assert_eq!(omitted["ff"], ["sg13g2_inv_2/A", "sg13g2_inv_2"]);
    assert!(omitted["tt"].is_empty() && omitted["ss"].is_empty(), "{omitted:?}");
    let rows: Vec<&str> = missed[1..].iter().map(|m| m.key.as_str()).collect();
    assert_eq!(rows, ["flight:liberty:sg13g2_inv_2/fast_a/present", "flight:liberty:sg13g2_inv_2/fast_b/present"]);
    assert!(missed[1..].iter().all(|m| m.figure == 1.5));
}
