// Linear k-factor scaling checks

use ebcor::deck::Stimulus;
use ebcor::scaling::{BASE_TEMP, BASE_VDD, KFactors, ReferenceRuns, References, fit, resolve, scale, scale_entry, scale_entry_from};
use ebcor::table::{Entry, Grid};
use std::collections::BTreeMap;

fn close(actual: f64, expected: f64, tolerance: f64) {
    assert!((actual - expected).abs() <= tolerance, "got {actual}, expected {expected} within {tolerance}");
}

fn uniform(value: f64) -> Entry {
    Entry { cell_rise: value, cell_fall: value, rise_transition: value, fall_transition: value }
}

/// Reference runs of a table whose entry i is base[i] (1 + kv (V - 1.2)) (1 + kt (T - 25)) in every kind.
fn product_runs(base: &[f64], kv: f64, kt: f64) -> ReferenceRuns {
    let at = |vdd: f64, temp: f64| base.iter().map(|b| uniform(b * (1.0 + kv * (vdd - BASE_VDD)) * (1.0 + kt * (temp - BASE_TEMP)))).collect::<Vec<_>>();
    ReferenceRuns { base: at(1.2, 25.0), volt: vec![(1.5, at(1.5, 25.0))], temp: vec![(-40.0, at(1.2, -40.0)), (125.0, at(1.2, 125.0))] }
}

fn labels(n: usize) -> Vec<String> {
    (0..n).map(|i| format!("reference {i}")).collect()
}

#[test]
fn fit_returns_the_slopes_of_a_scaled_table() {
    eprintln!("fit: three entries of 20 ps, 300 ps and 2.5 ns scaled by k_volt -0.8 /V and k_temp 0.0012 /C");
    let runs = product_runs(&[0.020, 0.300, 2.5], -0.8, 0.0012);
    let factors = fit(&runs, &labels(3)).unwrap();
    for kind in 0..4 {
        close(factors.volt[kind], -0.8, 1e-12);
        close(factors.temp[kind], 0.0012, 1e-14);
    }
}

#[test]
fn fit_of_one_linear_entry_is_its_slope_over_its_base() {
    eprintln!("fit: d = 300 ps - 200 ps/V (V - 1.2) + 0.3 ps/C (T - 25) gives k_volt -2/3 /V and k_temp 0.001 /C");
    let delay = |vdd: f64, temp: f64| uniform(0.300 - 0.200 * (vdd - 1.2) + 0.0003 * (temp - 25.0));
    let runs = ReferenceRuns { base: vec![delay(1.2, 25.0)], volt: vec![(1.5, vec![delay(1.5, 25.0)])], temp: vec![(-40.0, vec![delay(1.2, -40.0)]), (125.0, vec![delay(1.2, 125.0)])] };
    let factors = fit(&runs, &labels(1)).unwrap();

    // -0.200 / 0.300 = -0.6667 /V and 0.0003 / 0.300 = 0.001 /C
    close(factors.volt[1], -2.0 / 3.0, 1e-12);
    close(factors.temp[1], 0.001, 1e-14);

    // Scaled back, it gives the table at any point: 300 - 200 * (-0.2) = 340 ps at 1.0 V, and
    // 340 * (1 + 0.001 * (-80)) = 312.8 ps at -55 C, against the table's 316 ps
    close(scale(0.300, &factors, 1, 1.0, 25.0), 0.340, 1e-12);
    close(scale(0.300, &factors, 1, 1.0, -55.0), 0.3128, 1e-12);
    close(delay(1.0, -55.0).cell_fall, 0.316, 1e-12);
}

#[test]
fn scaling_uses_each_kinds_own_factors() {
    eprintln!("scale_entry: k_volt 0.1, -0.2, 0.3, -0.4 /V and k_temp 0, 0.001, -0.002, 0.003 /C at 1.0 V and 125 C");
    let factors = KFactors { volt: [0.1, -0.2, 0.3, -0.4], temp: [0.0, 0.001, -0.002, 0.003] };
    let scaled = scale_entry(&uniform(1.0), &factors, 1.0, 125.0);

    // (1 + k_volt * -0.2) * (1 + k_temp * 100)
    close(scaled.cell_rise, 0.98, 1e-12);
    close(scaled.cell_fall, 1.04 * 1.1, 1e-12);
    close(scaled.rise_transition, 0.94 * 0.8, 1e-12);
    close(scaled.fall_transition, 1.08 * 1.3, 1e-12);
}

#[test]
fn scaling_starts_from_its_own_base_point() {
    eprintln!("scale_entry_from: 300 ps at 1.08 V and 125 C, k_volt -0.8 /V and k_temp 0.001 /C, to 1.00 V at -55 C and 125 C");
    let factors = KFactors { volt: [-0.8; 4], temp: [0.001; 4] };
    let from = (1.08, 125.0);

    // 0.300 * (1 + 0.8 * 0.08) = 0.3192 at 125 C, and 0.3192 * (1 - 0.001 * 180) = 0.261744 at -55 C
    close(scale_entry_from(&uniform(0.300), &factors, from, 1.0, 125.0).cell_fall, 0.3192, 1e-12);
    close(scale_entry_from(&uniform(0.300), &factors, from, 1.0, -55.0).cell_rise, 0.261744, 1e-12);

    // At its own base point it gives the base back, and from the typical corner it equals scale_entry
    close(scale_entry_from(&uniform(0.300), &factors, from, 1.08, 125.0).fall_transition, 0.300, 1e-15);
    let typical = scale_entry(&uniform(0.300), &factors, 1.0, -55.0);
    assert_eq!(scale_entry_from(&uniform(0.300), &factors, (BASE_VDD, BASE_TEMP), 1.0, -55.0), typical);
}

#[test]
fn missing_or_garbled_reference_values_fail() {
    let good = product_runs(&[0.020, 0.300], -0.8, 0.0012);

    // A missing value at one fitting point
    let mut short = good.clone();
    short.temp[1].1.pop();
    let err = fit(&short, &labels(2)).unwrap_err().to_string();
    assert!(err.contains("1 reference values at 125"), "{err}");

    // A base value that is not positive, or not a number
    let mut negative = good.clone();
    negative.base[1].cell_fall = -0.004;
    let err = fit(&negative, &labels(2)).unwrap_err().to_string();
    assert!(err.contains("reference 1") && err.contains("cell_fall"), "{err}");
    let mut garbled = good.clone();
    garbled.base[0].rise_transition = f64::NAN;
    let err = fit(&garbled, &labels(2)).unwrap_err().to_string();
    assert!(err.contains("reference 0") && err.contains("rise_transition"), "{err}");

    // No fitting point away from the base, and no reference at all
    let mut flat = good.clone();
    flat.volt = vec![(1.2, flat.base.clone())];
    assert!(fit(&flat, &labels(2)).is_err());
    let empty = ReferenceRuns { base: Vec::new(), volt: Vec::new(), temp: Vec::new() };
    assert!(fit(&empty, &[]).is_err());
    assert!(fit(&good, &labels(3)).is_err());
}

fn stimuli() -> Vec<Stimulus> {
    let side = BTreeMap::from([("B".to_string(), true)]);
    vec![
        Stimulus { cell: "sg13g2_inv_2".into(), output: "Y".into(), related: "A".into(), side: BTreeMap::new(), positive: false },
        Stimulus { cell: "sg13g2_nand2_1".into(), output: "Y".into(), related: "A".into(), side, positive: false },
    ]
}

fn kit_grid(cell: &str) -> Option<Grid> {
    match cell {
        "sg13g2_inv_2" => Some(Grid { slews: vec![0.0186, 0.3294, 2.5074], loads: vec![0.001, 0.1296, 0.6] }),
        "sg13g2_nand2_1" => Some(Grid { slews: vec![0.0186, 0.3294, 2.5074], loads: vec![0.001, 0.0648, 0.3] }),
        _ => None,
    }
}

#[test]
fn references_are_taken_at_kit_grid_indices_of_every_stimulus() {
    eprintln!("resolve: indices 0 and 2 of slew, 1 of load, at inv_2 and nand2_1");
    let entries = resolve(&References { slews: vec![0, 2], loads: vec![1] }, &stimuli(), kit_grid).unwrap();
    let found: Vec<(String, f64, f64)> = entries.iter().map(|e| (e.stimulus.cell.clone(), e.slew, e.load)).collect();
    assert_eq!(
        found,
        vec![
            ("sg13g2_inv_2".to_string(), 0.0186, 0.1296),
            ("sg13g2_inv_2".to_string(), 2.5074, 0.1296),
            ("sg13g2_nand2_1".to_string(), 0.0186, 0.0648),
            ("sg13g2_nand2_1".to_string(), 2.5074, 0.0648)
        ]
    );
    assert_eq!(entries[3].label(), "sg13g2_nand2_1/A->Y [B=1] slew 2.5074 load 0.0648");
}

#[test]
fn garbled_references_fail_with_their_name() {
    // Index 3 is past a grid of three points, and index 2 named twice is garbled
    let err = resolve(&References { slews: vec![0, 3], loads: vec![1] }, &stimuli(), kit_grid).unwrap_err().to_string();
    assert!(err.contains("slew index 3") && err.contains("sg13g2_inv_2"), "{err}");
    assert!(resolve(&References { slews: vec![2, 2], loads: vec![1] }, &stimuli(), kit_grid).is_err());
    assert!(resolve(&References { slews: vec![0], loads: vec![] }, &stimuli(), kit_grid).is_err());

    // A cell with no kit grid, and no stimuli at all
    let mut other = stimuli();
    other[1].cell = "sg13g2_nokit_cell".into();
    assert!(resolve(&References { slews: vec![0], loads: vec![0] }, &other, kit_grid).is_err());
    assert!(resolve(&References { slews: vec![0], loads: vec![0] }, &[], kit_grid).is_err());
}
