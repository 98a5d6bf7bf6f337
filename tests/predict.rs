// Points that ebcor predict refuses or flags

use ebcor::deck::Point;
use ebcor::report::extrapolation_flag;
use std::process::Command;

fn at(vdd: f64, temp: f64) -> Point {
    Point { process: "tt".into(), vdd, temp }
}

#[test]
fn a_supply_at_or_below_zero_is_refused_before_any_deck() {
    for vdd in ["0", "-1", "-0"] {
        eprintln!("ebcor predict --vdd={vdd}: refused, and the folder stays empty");
        let folder = tempfile::tempdir().unwrap();
        let output = Command::new(env!("CARGO_BIN_EXE_ebcor"))
            .current_dir(folder.path())
            .args(["predict", "flows/sample.toml", &format!("--vdd={vdd}"), "--temp", "25"])
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{stderr}");
        assert!(stderr.contains("at or below zero"), "{stderr}");
        assert_eq!(std::fs::read_dir(folder.path()).unwrap().count(), 0, "a file was written for --vdd={vdd}");
    }
}

#[test]
fn a_temperature_that_is_no_number_is_refused() {
    eprintln!("ebcor predict --temp nan: refused before the flow file is read");
    let folder = tempfile::tempdir().unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_ebcor")).current_dir(folder.path()).args(["predict", "flows/sample.toml", "--vdd", "1.2", "--temp", "nan"]).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("not a number"), "{stderr}");
}

#[test]
fn the_report_row_names_each_extrapolation() {
    eprintln!("extrapolation_flag: no at 1.2 V 25 C, basis at 1.6 V, model and basis at -55 C below a -40 C training end");
    let training = [at(0.90, -40.0), at(1.25, 125.0), at(1.05, 0.0)];
    assert_eq!(extrapolation_flag(&training, &at(1.2, 25.0)), "no");
    assert_eq!(extrapolation_flag(&training, &at(1.6, 25.0)), "1.6 V is outside the training supplies 0.9 V to 1.25 V (basis extrapolation)");
    let cold = extrapolation_flag(&training, &at(1.2, -55.0));
    assert_eq!(cold, "model extrapolation, outside -40 C to 125 C; -55 C is outside the training temperatures -40 C to 125 C (basis extrapolation)");
    let both = extrapolation_flag(&training, &at(1.6, -55.0));
    assert_eq!(
        both,
        "model extrapolation, outside -40 C to 125 C; 1.6 V is outside the training supplies 0.9 V to 1.25 V (basis extrapolation); -55 C is outside the training temperatures -40 C to 125 C (basis extrapolation)"
    );
}
