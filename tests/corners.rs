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

    // A basis of one process is labelled by that process alone
    assert_eq!(select(&models, "tt").unwrap().basis_label(), "tt");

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

    // A snapshot process that is no kit corner, even with training points of its own
    let garbled = check_basis(&model("ss", &["tt", "ss", "nokit"], Vec::new()), "ss").unwrap_err().to_string();
    assert!(garbled.contains("snapshot process \"nokit\""), "{garbled}");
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
fn each_kind_takes_its_own_snapshot_values() {
    eprintln!("snapshot_matrix: two columns whose four kinds differ, read back kind by kind");

    // Column c, row r holds 1 + r + 10 c in cell_rise, then 100, 200 and 300 more in the other kinds
    let columns: Vec<Vec<Entry>> = (0..2)
        .map(|c| (0..3).map(|r| { let v = 1.0 + r as f64 + 10.0 * c as f64; Entry { cell_rise: v, cell_fall: v + 100.0, rise_transition: v + 200.0, fall_transition: v + 300.0 } }).collect())
        .collect();
    for kind in 0..4 {
        let x = snapshot_matrix(&columns, 3, kind);
        assert_eq!(x.shape(), (3, 2));

        // Row 2 of column 1 is 1 + 2 + 10 = 13, plus 100 for each kind past cell_rise
        assert_eq!(x[(2, 1)], 13.0 + 100.0 * kind as f64, "kind {kind}");
        assert_eq!(x[(0, 0)], 1.0 + 100.0 * kind as f64, "kind {kind}");
    }
}

#[test]
fn a_family_needs_two_snapshot_columns() {
    eprintln!("family: two tt columns give order 1, one column is refused");
    let two: Vec<Vec<Entry>> = [0.0, 1.0].iter().map(|f| column(&TT_SHAPE, *f)).collect();
    let x = snapshot_matrix(&two, 6, 0);
    let f = family("two columns", "cell_rise", &x, pod::tolerances(&x, 0), &[1], 16).unwrap();
    assert_eq!(f.k, 1);
    let x = snapshot_matrix(&two[..1], 6, 0);
    let error = family("one column", "cell_rise", &x, pod::tolerances(&x, 0), &[0], 16).unwrap_err().to_string();
    assert!(error.contains("1 snapshot columns"), "{error}");
}

#[test]
fn the_family_parts_rebuild_with_their_own_deim_rows() {
    eprintln!("family_parts: the joint basis of order 3 rebuilds an unseen ss column from its 3 DEIM rows");
    let tt: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&TT_SHAPE, *f)).collect();
    let ss: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&SS_SHAPE, *f)).collect();
    let all: Vec<Vec<Entry>> = tt.iter().chain(&ss).cloned().collect();
    let joint = model("ss", &["tt", "ss"], families(&all, &[1, 4]));
    let parts = ebcor::score::family_parts(&joint).unwrap();
    assert_eq!(parts.len(), 4);
    assert!(parts.iter().all(|p| p.indices == joint.families[p.kind].indices && p.rows == [0, 1, 2, 3, 4, 5]));

    // Three modes, so three sampled rows rebuild the column exactly
    let truth = column(&SS_SHAPE, 1.5);
    let rebuilt = ebcor::score::rebuild_parts(&parts, &truth).unwrap();
    assert!(rebuilt.singular.is_empty(), "{:?}", rebuilt.singular);
    assert_eq!(rebuilt.simulated.iter().copied().collect::<Vec<_>>(), ebcor::model::deim_rows(&joint));
    assert_eq!(rebuilt.simulated.len(), 3);
    for (value, reference) in rebuilt.entries.iter().zip(&truth) {
        assert!((0..4).all(|k| (value.get(k) - reference.get(k)).abs() < 1e-12), "{value:?} against {reference:?}");
    }

    // A basis whose rows do not match the entries
    let mut short = joint.clone();
    short.families[1].basis.pop();
    assert!(ebcor::score::family_parts(&short).unwrap_err().to_string().contains("cell_fall basis has 5 rows for 6 entries"));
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
fn each_joint_family_is_listed_under_its_process() {
    eprintln!("misses: ss and ff each have a basis of their own, and an unmet family of each gives a row of its process");
    let mut unmet = Family { kind: "cell_fall".into(), k: 16, met: false, worst_by_k: vec![0.5; 16], energy: 0.99, amplification: 3.0, tolerances: Vec::new(), basis: Vec::new(), indices: Vec::new() };
    let mut models = three_bases();
    models[1].families.push(unmet.clone());
    models[2].families.push(unmet.clone());
    let found = misses("flight", &[], &models, &[]);
    assert_eq!(found.iter().map(|m| m.key.as_str()).collect::<Vec<_>>(), ["ebcor:flight:ss:family:cell_fall", "ebcor:flight:ff:family:cell_fall"]);
    assert!(found[0].reason.contains("check error 0.500") && found[0].reason.contains("greedy"), "{}", found[0].reason);

    // An unmet family of the own basis keeps its own key
    unmet.kind = "cell_rise".into();
    models[0].families.push(unmet);
    let keys: Vec<String> = misses("flight", &[], &models, &[]).into_iter().map(|m| m.key).collect();
    assert_eq!(keys, ["ebcor:flight:family:cell_rise", "ebcor:flight:ss:family:cell_fall", "ebcor:flight:ff:family:cell_fall"]);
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
    assert_eq!(pending_faults(&[], "ebcor:flight:ff:family:cell_fall  0.500\n", &own).len(), 1);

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

// stages on a one-inverter flow

/// Own rule, and a different rule at each joint process, so that the decks of each process differ.
fn rules() -> (StepRule, StepRule, StepRule) {
    let tt = StepRule { steps_per_edge: 40.0, reltol: 1e-4, trtol: 0.15 };
    (tt, StepRule { steps_per_edge: 80.0, ..tt }, StepRule { steps_per_edge: 160.0, ..tt })
}

/// A flow of sg13g2_inv_2 alone in its own folder, tt trained at 3 by 3 points with ss and ff joint.
fn one_inverter_run(folder: &std::path::Path, paths: &str, corners: &str) -> ebcor::run::Run {
    std::fs::create_dir_all(folder.join("flows")).unwrap();
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    std::os::unix::fs::symlink(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("decks"), folder.join("decks")).unwrap();
    let flow = format!(
        "name = \"one\"\nkit = \"ihp-sg13g2\"\nprocess = \"tt\"\ncells = [\"sg13g2_inv_2\"]\ntargets = \"signoff/one.limits.toml\"\nverify = [\"typical\", \"slow\"]\n\
         [training]\nvdd = [0.9, 1.0, 1.1]\ntemp = [0.0, 25.0, 50.0]\njoint = [\"ss\", \"ff\"]\n[grid]\nbudget = 13\nrounds = 3\n[model]\nmax_order = 16\n\
         [step]\nsteps_per_edge = 40\nreltol = 1e-4\ntrtol = 0.15\n[capacitance]\nslew = 0.1\nload = 0.02\n[paths]\nslew = 0.1\nload = 0.01\npoints = {paths}\n\
         [inversion]\nflight_supplies = [1.0]\nbrackets = [{{ cell = \"sg13g2_inv_2\", pin = \"A\", kind = \"cell_fall\", entry = \"middle\" }}]\npaths = false\n{corners}[baseline]\nreference = {{ slews = [0], loads = [0] }}\n"
    );
    std::fs::write(folder.join("flows/one.toml"), flow).unwrap();
    let corner = |name: &str, process: &str, vdd: f64, temp: f64| format!("[[corner]]\nname = \"{name}\"\nprocess = \"{process}\"\nvdd = {vdd}\ntemp = {temp}\n");
    let limits = format!("kind = \"models\"\nkit = \"ihp-sg13g2\"\n{}{}{}{}", corner("typical", "tt", 1.05, 35.0), corner("slow", "ss", 1.05, 35.0), corner("fast", "ff", 1.05, 35.0), corner("slowbase", "ss", 1.0, -55.0));
    std::fs::write(folder.join("signoff/one.limits.toml"), limits).unwrap();
    ebcor::run::Run::open(&folder.join("flows/one.toml"), 4, true).expect("opening the one-inverter flow")
}

fn inverter_info() -> ebcor::stages::cells::CellInfo {
    ebcor::stages::cells::CellInfo { name: "sg13g2_inv_2".into(), inputs: vec!["A".into()], output: "Y".into(), function: "!A".into(), area: 1.0, kit_grid: grid(), stimuli: vec![inverter()] }
}

fn inverter_grid() -> ebcor::stages::grid::GridResult {
    ebcor::stages::grid::GridResult { cell: "sg13g2_inv_2".into(), grid: grid(), rounds: 0, worst_centre: 0.0, worst_centre_at: String::new(), within_budget: true, accepted: true }
}

fn study() -> ebcor::stages::step::StepStudy {
    use ebcor::stages::step::{ProcessStep, StepStudy};
    let (tt, ss, ff) = rules();
    StepStudy { rule: tt, rounds: Vec::new(), joint: vec![ProcessStep { process: "ss".into(), rule: ss, rounds: Vec::new() }, ProcessStep { process: "ff".into(), rule: ff, rounds: Vec::new() }] }
}

/// Solves a small square system by Gaussian elimination with partial pivoting.
fn solve(mut a: Vec<Vec<f64>>, mut b: Vec<f64>) -> Vec<f64> {
    let n = b.len();
    for col in 0..n {
        let pivot = (col..n).max_by(|x, y| a[*x][col].abs().total_cmp(&a[*y][col].abs())).unwrap();
        a.swap(col, pivot);
        b.swap(col, pivot);
        for row in col + 1..n {
            let factor = a[row][col] / a[col][col];
            for k in col..n {
                a[row][k] -= factor * a[col][k];
            }
            b[row] -= factor * b[col];
        }
    }
    let mut x = vec![0.0; n];
    for row in (0..n).rev() {
        let rest: f64 = (row + 1..n).map(|k| a[row][k] * x[k]).sum();
        x[row] = (b[row] - rest) / a[row][row];
    }
    x
}

#[test]
fn the_joint_training_takes_each_process_greedily_at_its_own_rule() {
    eprintln!("train: inv_2 on six entries at 3 by 3 points of tt, then greedy snapshots of ss and of ff, orders up to 2");
    let folder = tempfile::tempdir().unwrap();
    one_inverter_run(folder.path(), "[\"typical\"]", "");
    let flow = folder.path().join("flows/one.toml");
    std::fs::write(&flow, std::fs::read_to_string(&flow).unwrap().replace("max_order = 16", "max_order = 2")).unwrap();
    let run = ebcor::run::Run::open(&flow, 4, true).unwrap();
    let models = ebcor::stages::train::train(&run, &[inverter_info()], &[inverter_grid()], &study()).unwrap();
    let (tt, ss, ff) = rules();

    // One basis for each process, each joint one of the tt points and its own snapshots
    let greedy_ss: ebcor::greedy::Greedy = run.load("greedy_ss.json").unwrap();
    let greedy_ff: ebcor::greedy::Greedy = run.load("greedy_ff.json").unwrap();
    let served: Vec<(&str, String, usize)> = models.iter().map(|m| (m.process.as_str(), m.basis_label(), m.training.len())).collect();
    assert_eq!(
        served,
        [("tt", "tt".to_string(), 9), ("ss", "joint (tt, ss)".to_string(), 9 + greedy_ss.chosen.len()), ("ff", "joint (tt, ff)".to_string(), 9 + greedy_ff.chosen.len())]
    );
    assert!(greedy_ss.chosen.len() <= 5 && greedy_ff.chosen.len() <= 5);
    assert_eq!((models[0].step, models[1].step, models[2].step), (tt, ss, ff));
    assert!(models[1].training[9..].iter().all(|p| p.process == "ss"));

    // Each ss deck was written with the ss rule, so running it again only hits the cache
    let requests = ebcor::model::requests_of(&models[0].rows, &models[0].stimuli, &models[0].grids);
    let runs = run.pool.runs.load(std::sync::atomic::Ordering::Relaxed);
    for (point, candidate) in run.training_points_at("ss").iter().zip(&greedy_ss.candidates) {
        let asked: Vec<_> = candidate.known.keys().map(|r| requests[*r].clone()).collect();
        let values = ebcor::run::simulate(&run, "ss again", point, &asked, ss).unwrap();
        // JSON may move a value by one unit in the last place
        let near = |a: f64, b: f64| (a - b).abs() <= 1e-12 * a.abs();
        assert!(values.iter().zip(candidate.known.values()).all(|(a, b)| near(a.cell_rise, b.cell_rise) && near(a.fall_transition, b.fall_transition)));
    }
    assert_eq!(run.pool.runs.load(std::sync::atomic::Ordering::Relaxed), runs, "an ss deck was not written with the ss rule");

    // The reported check error of one row against the test's own solve of the DEIM system from the stored basis, the DEIM values and the direct value
    let kind = 1;
    let family = &models[1].families[kind];
    let last = greedy_ss.rounds.last().unwrap();
    let (c, row, reported) = (0..greedy_ss.candidates.len())
        .find_map(|c| Some((c, last.scores[kind].worst_rows[c]?, last.scores[kind].checks[c]?)))
        .expect("no unchosen candidate has a scored check row");
    let candidate = &greedy_ss.candidates[c];
    let tol = &family.tolerances;
    let square: Vec<Vec<f64>> = family.indices.iter().map(|i| family.basis[*i].clone()).collect();
    let sampled: Vec<f64> = family.indices.iter().map(|i| candidate.known[i].cell_fall / tol[*i]).collect();
    let coefficients = solve(square, sampled);
    let estimate: f64 = family.basis[row].iter().zip(&coefficients).map(|(u, c)| u * c).sum::<f64>() * tol[row];
    let direct = candidate.known[&row].cell_fall;
    let by_hand = (estimate - direct).abs() / (0.05 * direct.abs()).max(0.002);
    eprintln!("  {} row {row}: rebuilt {estimate:.6} ns, direct {direct:.6} ns, {by_hand:.6} bounds by the test's solve, {reported:.6} reported", candidate.label);
    assert!((by_hand - reported).abs() <= 1e-9 * by_hand.max(1e-3), "the test's solve gives {by_hand}, the report {reported}");

    // The bound is that of the ss value there: the tt value at the same point gives another figure
    let tt_point = ebcor::deck::Point { process: "tt".into(), ..run.training_points_at("ss")[c].clone() };
    let tt_value = ebcor::run::simulate(&run, "tt again", &tt_point, &[requests[row].clone()], tt).unwrap()[0].cell_fall;
    let tt_bound = (estimate - direct).abs() / (0.05 * tt_value.abs()).max(0.002);
    assert!((tt_bound - reported).abs() > 1e-3 * reported, "a tt bound gives {tt_bound} against {reported}");
}

#[test]
fn the_own_basis_is_rebuilt_alone_at_a_joint_target_only() {
    eprintln!("verify: at slow the tt basis of order 2 is rebuilt from its own 2 DEIM rows beside the joint one of order 3; at typical it is not");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"typical\"]", "");
    let tt: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&TT_SHAPE, *f)).collect();
    let ss: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&SS_SHAPE, *f)).collect();
    let all: Vec<Vec<Entry>> = tt.iter().chain(&ss).cloned().collect();
    let own = model("tt", &["tt"], families(&tt, &[1]));
    let joint = model("ss", &["tt", "ss"], families(&all, &[1, 4]));
    assert_eq!((ebcor::model::deim_rows(&own).len(), ebcor::model::deim_rows(&joint).len()), (2, 3));
    let prediction = |name: &str, basis: &Model| {
        let target = run.targets.iter().find(|t| t.name == name).unwrap().clone();
        ebcor::stages::predict::Prediction { target, entries: vec![same(0.1); 6], simulated: ebcor::model::deim_rows(basis), capacitances: BTreeMap::new(), runs: 0 }
    };

    // At slow the own basis is rebuilt with its own rows
    let slow = ebcor::stages::verify::verify(&run, &joint, &prediction("slow", &joint), Some(&own)).unwrap();
    let alone = slow.own_basis.expect("no own-basis comparison at slow");
    assert_eq!((alone.name.as_str(), alone.runs), ("tt basis", 2));

    // At typical the target's basis is the own one, so there is nothing to compare
    let typical = ebcor::stages::verify::verify(&run, &own, &prediction("typical", &own), Some(&own)).unwrap();
    assert!(typical.own_basis.is_none());

    // An own basis over other stimuli cannot be compared
    let mut other = own.clone();
    other.stimuli[0].positive = true;
    let error = ebcor::stages::verify::verify(&run, &joint, &prediction("slow", &joint), Some(&other)).unwrap_err().to_string();
    assert!(error.contains("cover different grids or stimuli"), "{error}");
}

#[test]
fn each_joint_process_studies_its_step_at_its_own_extreme_points() {
    eprintln!("step_study: the ss study runs at ss 0.9 V 0 C and 1.1 V 50 C, the ff one at ff");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"typical\"]", "");
    let study = ebcor::stages::step::step_study(&run, &[inverter_info()]).unwrap();
    assert_eq!(study.joint.iter().map(|p| p.process.as_str()).collect::<Vec<_>>(), ["ss", "ff"]);
    for (process, joint) in [("tt", None), ("ss", Some(&study.joint[0])), ("ff", Some(&study.joint[1]))] {
        let rounds = joint.map_or(&study.rounds, |p| &p.rounds);
        let ends = [format!(" at {process}_0p90V_0C "), format!(" at {process}_1p10V_50C ")];
        assert!(!rounds.is_empty() && rounds.iter().all(|r| ends.iter().any(|end| r.worst_at.contains(end.as_str()))), "{process}: {:?}", rounds.iter().map(|r| &r.worst_at).collect::<Vec<_>>());
    }
}

#[test]
fn a_paths_point_takes_the_rule_of_its_process() {
    eprintln!("paths: an ss paths point with no ss rule in the study fails before any deck");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"slow\", \"typical\"]", "");
    let mut without_ss = study();
    without_ss.joint.retain(|p| p.process != "ss");
    let error = ebcor::stages::paths::paths(&run, &[inverter_info()], &without_ss).unwrap_err().to_string();
    assert!(error.contains("no rule for process ss"), "{error}");
}

#[test]
fn the_ss_worst_corner_scales_from_its_base_with_the_joint_basis() {
    eprintln!("inversion: the ss corner at 1.0 V scales from slowbase at ss 1.0 V -55 C, with the joint basis and the ss rule");
    let folder = tempfile::tempdir().unwrap();
    let mut run = one_inverter_run(folder.path(), "[\"typical\"]", "corners = [{ process = \"ss\", vdd = 1.0, base = \"slowbase\", check = \"setup\" }]\n");
    let infos = [inverter_info()];
    let models = ebcor::stages::train::train(&run, &infos, &[inverter_grid()], &study()).unwrap();
    let result = ebcor::stages::inversion::inversion(&run, &models, &infos, None).unwrap();
    assert!(result.corners.iter().any(|c| c.process == "ss" && c.vdd == 1.0 && c.entries == 6), "{:?}", result.corners);

    // At -55 C the supply and temperature are the base's own, so the factor is (1 + k_volt * 0) * (1 + k_temp * 0) = 1
    let cold: Vec<(f64, f64)> = result.baseline.errors.iter().filter(|e| e.point == "ss_1p00V_m55C").map(|e| (e.linear_worst, e.linear_median)).collect();
    assert_eq!(cold, [(0.0, 0.0); 4]);

    // The ss corner ran at the ss rule, so its hot tables run again only hit the cache
    let (_, ss, _) = rules();
    let requests = ebcor::model::requests_of(&models[1].rows, &models[1].stimuli, &models[1].grids);
    let runs = run.pool.runs.load(std::sync::atomic::Ordering::Relaxed);
    ebcor::run::simulate(&run, "ss corner again", &Point { process: "ss".into(), vdd: 1.0, temp: 125.0 }, &requests, ss).unwrap();
    assert_eq!(run.pool.runs.load(std::sync::atomic::Ordering::Relaxed), runs, "the ss corner did not run at the ss rule");

    // Paths of the ss point are not bracketed, since the brackets run at tt
    let circuit = ebcor::path_deck::PathCircuit {
        name: "chain".into(),
        path: "in ^ s1/A ^ s1/Y v".into(),
        cells: vec!["sg13g2_inv_2".into()],
        instances: vec!["xs1 n1 in vdd vss sg13g2_inv_2".into()],
        levels: Vec::new(),
        loads: vec![("n1".into(), 0.01)],
        nets: vec![("in".into(), true), ("n1".into(), false)],
        both_edges: true,
    };
    let timed = ebcor::stages::paths::TimedCircuit { circuit, expected: 0.05, fastest: 0.02, edges: vec![("delay_first".into(), "chain delay_first".into())] };
    let paths = [
        ebcor::stages::paths::PointPaths { point: "slowbase".into(), circuits: vec![timed], ..Default::default() },
        ebcor::stages::paths::PointPaths { point: "typical".into(), ..Default::default() },
    ];
    run.flow.inversion.paths = true;
    let error = ebcor::stages::inversion::inversion(&run, &models, &infos, Some(&paths)).unwrap_err().to_string();
    assert!(error.contains("recorded no path circuits"), "{error}");
}

#[test]
fn the_run_loads_only_bases_of_one_training() {
    eprintln!("Run::models: three bases of one training load; a wrong process, another run, another grid or a missing file fails");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"typical\"]", "");
    std::fs::create_dir_all(&run.out).unwrap();
    let write = |ss: &Model| {
        run.save("model.json", &model("tt", &["tt"], Vec::new())).unwrap();
        run.save("model_ss.json", ss).unwrap();
        run.save("model_ff.json", &model("ff", &["tt", "ss", "ff"], Vec::new())).unwrap();
    };
    let joint = model("ss", &["tt", "ss", "ff"], Vec::new());
    write(&joint);
    let served: Vec<String> = run.models().unwrap().iter().map(|m| m.process.clone()).collect();
    assert_eq!(served, ["tt", "ss", "ff"]);

    // model_ss.json that serves ff
    write(&model("ff", &["tt", "ss", "ff"], Vec::new()));
    let error = format!("{:#}", run.models().unwrap_err());
    assert!(error.contains("model_ss.json") && error.contains("loaded for ss"), "{error}");

    // A joint basis of another training run
    let mut older = joint.clone();
    older.run = "an earlier run".into();
    write(&older);
    let error = format!("{:#}", run.models().unwrap_err());
    assert!(error.contains("an earlier run") && error.contains("train again"), "{error}");

    // A joint basis on another grid or another kit
    let mut regridded = joint.clone();
    regridded.grids[0].loads[2] = 0.2;
    write(&regridded);
    assert!(format!("{:#}", run.models().unwrap_err()).contains("other grids"));
    let mut rekitted = joint.clone();
    rekitted.digest = "other".into();
    write(&rekitted);
    assert!(format!("{:#}", run.models().unwrap_err()).contains("kit digest"));

    // A missing joint file
    write(&joint);
    std::fs::remove_file(run.out.join("model_ff.json")).unwrap();
    assert!(format!("{:#}", run.models().unwrap_err()).contains("model_ff.json"));
}

#[test]
fn the_family_table_names_each_deim_entry() {
    eprintln!("family_table: rows 4 and 0 of a 2 by 3 grid are slew 0.4851 at load 0.0234, then slew 0.0186 at load 0.001");
    let family = |indices: Vec<usize>| Family { kind: "cell_fall".into(), k: 2, met: true, worst_by_k: vec![0.5, 0.2], energy: 0.99, amplification: 3.0, tolerances: Vec::new(), basis: Vec::new(), indices };
    let text = ebcor::report::family_table(&model("ss", &["tt", "ss"], vec![family(vec![4, 0])]));
    assert!(text.contains("- cell_fall: sg13g2_inv_2/A->Y [none] slew 0.4851 load 0.0234; sg13g2_inv_2/A->Y [none] slew 0.0186 load 0.001\n"), "{text}");

    // Row 5 is the last of the six, row 6 lies past them
    let text = ebcor::report::family_table(&model("ss", &["tt", "ss"], vec![family(vec![5, 6])]));
    assert!(text.contains("slew 0.4851 load 0.1872; row 6, which the basis does not hold"), "{text}");

    // A garbled row that points past its grid is named, not read
    let mut garbled = model("ss", &["tt", "ss"], vec![family(vec![0])]);
    garbled.rows[0].load = 3;
    let text = ebcor::report::family_table(&garbled);
    assert!(text.contains("- cell_fall: row 0, whose stimulus or grid point the basis does not hold"), "{text}");
}

#[test]
fn a_stopped_training_leaves_no_old_joint_basis() {
    eprintln!("train: old bases are removed before training, so a training stopped before ss leaves only the new tt basis (54 decks)");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"typical\"]", "");
    std::fs::create_dir_all(&run.out).unwrap();
    for (file, process) in [("model.json", "tt"), ("model_ss.json", "ss"), ("model_ff.json", "ff")] {
        run.save(file, &model(process, &["tt", "ss", "ff"], Vec::new())).unwrap();
    }

    // A study with no ss rule stops the training after the tt basis is saved
    let mut partial = study();
    partial.joint.retain(|p| p.process != "ss");
    let error = ebcor::stages::train::train(&run, &[inverter_info()], &[inverter_grid()], &partial).unwrap_err().to_string();
    assert!(error.contains("no rule for process ss"), "{error}");
    assert!(!run.out.join("model_ss.json").exists() && !run.out.join("model_ff.json").exists());
    let own: Model = run.load("model.json").unwrap();
    assert_eq!(own.run, run.run_id);
    assert!(format!("{:#}", run.models().unwrap_err()).contains("model_ss.json"));
}

#[test]
fn a_basis_at_another_step_rule_fails() {
    eprintln!("check_rules: tt at 40 and ss at 80 steps per edge pass; an ss basis at 40, or a process the study left out, fails");
    let (tt, ss, _) = rules();
    let with_step = |process: &str, step: StepRule| Model { step, ..model(process, &["tt", "ss"], Vec::new()) };
    let check = |models: &[Model]| ebcor::stages::step::check_rules(&study(), "tt", models);
    assert!(check(&[with_step("tt", tt), with_step("ss", ss)]).is_ok());

    // The ss basis at the tt rule, and the tt basis at the ss rule
    let error = check(&[with_step("tt", tt), with_step("ss", tt)]).unwrap_err().to_string();
    assert!(error.contains("basis for ss was trained at 40") && error.contains("settled on 80"), "{error}");
    assert!(check(&[with_step("tt", ss), with_step("ss", ss)]).is_err());

    // A reltol that differs alone
    assert!(check(&[with_step("ss", StepRule { reltol: ss.reltol * 2.0, ..ss })]).is_err());

    // A process with no rule in the study
    let mut partial = study();
    partial.joint.clear();
    assert!(ebcor::stages::step::check_rules(&partial, "tt", &[with_step("ss", ss)]).unwrap_err().to_string().contains("no rule for process ss"));
}

#[test]
fn a_prediction_counts_each_deck_it_asks_for_from_an_empty_and_a_warm_cache() {
    eprintln!("predict: inv_2 at typical from a basis of 2 DEIM rows asks for 2 arc decks and 1 capacitance deck, run or cached");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"typical\"]", "");
    let tt: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&TT_SHAPE, *f)).collect();
    let own = model("tt", &["tt"], families(&tt, &[1]));
    assert_eq!(ebcor::model::deim_rows(&own).len(), 2);
    let target = run.targets.iter().find(|t| t.name == "typical").unwrap().clone();
    let count = |what: &str| {
        let prediction = ebcor::stages::predict::predict(&run, &own, &[inverter_info()], &target).unwrap();
        let runs = run.pool.runs.load(std::sync::atomic::Ordering::Relaxed);
        let hits = run.pool.hits.load(std::sync::atomic::Ordering::Relaxed);
        eprintln!("{what}: the prediction reports {} decks; the pool has run {runs} and taken {hits} from the cache", prediction.runs);
        (prediction.runs, runs, hits)
    };
    // From an empty cache all three run; twice again, all three come from the cache, so that a
    // count that mixes up runs and hits is off once the pool has hits before a prediction starts
    assert_eq!(count("empty cache"), (3, 3, 0));
    assert_eq!(count("warm cache"), (3, 3, 3));
    assert_eq!(count("warm cache again"), (3, 3, 6));
}

#[test]
fn each_written_cell_holds_only_its_own_arcs() {
    eprintln!("liberty: inv_2 and buf_8, each with one arc from A, written with every inv_2 entry at 0.11 ns and every buf_8 entry at 0.22 ns");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"typical\"]", "");
    let buffer = Stimulus { cell: "sg13g2_buf_8".into(), output: "X".into(), related: "A".into(), side: BTreeMap::new(), positive: true };
    let mut basis = model("tt", &["tt"], Vec::new());
    basis.stimuli.push(buffer.clone());
    basis.grids.push(grid());
    basis.rows = rows_of(&basis.grids);
    let buffer_info = ebcor::stages::cells::CellInfo { name: "sg13g2_buf_8".into(), inputs: vec!["A".into()], output: "X".into(), function: "A".into(), area: 2.0, kit_grid: grid(), stimuli: vec![buffer] };
    let infos = [inverter_info(), buffer_info];
    let target = run.targets.iter().find(|t| t.name == "typical").unwrap().clone();
    let mut entries = vec![same(0.11); 6];
    entries.extend(vec![same(0.22); 6]);
    let capacitances = BTreeMap::from([("sg13g2_inv_2/A".to_string(), (0.003, 0.004)), ("sg13g2_buf_8/A".to_string(), (0.002, 0.001))]);
    let prediction = ebcor::stages::predict::Prediction { target, entries, simulated: Vec::new(), capacitances, runs: 0 };
    let text = ebcor::stages::predict::liberty(&run, &basis, &infos, &prediction, &[]).unwrap();

    // Each cell's text holds one timing group, with its own values only
    let cell_text = |name: &str| -> String {
        let start = text.find(&format!("cell (\"{name}\")")).or_else(|| text.find(&format!("cell ({name})"))).unwrap_or_else(|| panic!("no cell {name} in\n{text}"));
        let rest = &text[start + 5..];
        rest[..rest.find("\n  cell (").unwrap_or(rest.len())].to_string()
    };
    for (name, own, other) in [("sg13g2_inv_2", "0.11", "0.22"), ("sg13g2_buf_8", "0.22", "0.11")] {
        let cell = cell_text(name);
        assert_eq!(cell.matches("timing ()").count(), 1, "{name}:\n{cell}");
        assert!(cell.contains(own), "{name} lacks {own}:\n{cell}");
        assert!(!cell.contains(other), "{name} holds the other cell's {other}:\n{cell}");
    }
}

#[test]
fn a_joint_process_not_rebuilt_from_the_own_basis_at_every_point_says_so() {
    eprintln!("process report: two ss points, one of them without the tt-basis rebuild");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"typical\"]", "");
    let tt: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&TT_SHAPE, *f)).collect();
    let ss: Vec<Vec<Entry>> = [0.0, 1.0, 2.0].iter().map(|f| column(&SS_SHAPE, *f)).collect();
    let all: Vec<Vec<Entry>> = tt.iter().chain(&ss).cloned().collect();
    let models = [model("tt", &["tt"], families(&tt, &[1])), model("ss", &["tt", "ss"], families(&all, &[1, 4]))];
    let arc = "sg13g2_inv_2/A";
    let baseline = |name: &str, runs: usize, figure: f64| ebcor::score::Baseline {
        name: name.into(),
        runs,
        unseen: 4,
        worst_on_grid: figure,
        worst_on_grid_at: "on".into(),
        worst_off_grid: 0.1,
        worst_off_grid_at: "off".into(),
        cells: Vec::new(),
        singular: Vec::new(),
        arcs: vec![worst(arc, figure)],
    };
    let mut rebuilt = verification("slow_a", "ss", vec![worst(arc, 0.3)]);
    rebuilt.own_basis = Some(baseline("tt basis", 2, 1.7));
    let mut other = verification("slow_b", "ss", vec![worst(arc, 0.2)]);
    for v in [&mut rebuilt, &mut other] {
        v.uniform = Some(baseline("uniform", 3, 2.5));
    }
    let verifications = [rebuilt, other];
    let greedy = ebcor::greedy::Greedy { process: "ss".into(), rows: 6, check_rows: vec![0, 5], candidates: Vec::new(), rounds: Vec::new(), chosen: Vec::new(), stop: ebcor::greedy::Stop::Met, floors: vec![0.1; 4], families: Vec::new() };
    run.save("greedy_ss.json", &greedy).unwrap();
    run.save("grids_ss.json", &[inverter_grid()]).unwrap();
    let text = ebcor::report::process_text(&run, &models, &[], &verifications, &[]).unwrap();
    assert!(text.contains("\n| ss | tt alone | - | 2 | not rebuilt at every point | - | - | - |\n"), "{text}");
}

#[test]
fn a_report_with_no_verified_point_of_the_own_process_says_so() {
    eprintln!("report: a flow whose verified points are all at a joint process gives no empty tt tables");
    let folder = tempfile::tempdir().unwrap();
    let run = one_inverter_run(folder.path(), "[\"typical\"]", "");
    let text = ebcor::report::report(&run, &[model("tt", &["tt"], Vec::new())], &[], &study(), &[], &[], &[], "", 0.0).unwrap();
    assert!(text.contains("No tt point is verified by this flow"), "{text}");
    assert!(!text.contains("### Histograms"), "{text}");
}
