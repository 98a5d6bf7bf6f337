// Liberty writing

use super::library::{LibCell, LibPin, Library};
use crate::table::{KINDS, Table};
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::fmt::Write as _;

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
    check_name("operating_conditions", &lib.conditions)?;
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
    let _ = writeln!(out, "  operating_conditions ({}) {{", lib.conditions);
    let _ = writeln!(out, "    process : {};", number(lib.process));
    let _ = writeln!(out, "    voltage : {};", number(lib.voltage));
    let _ = writeln!(out, "    temperature : {};", number(lib.temperature));
    out.push_str("  }\n");
    let _ = writeln!(out, "  default_operating_conditions : {};", lib.conditions);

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
    use crate::liberty::{KitHeader, LibArc, read_cell_grid, read_header};
    use crate::table::Grid;
    use std::path::PathBuf;
    use std::process::Command;

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected an error"))
    }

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
            conditions: "tt_1p20V_25C".to_string(),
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

        // The operating conditions name the process corner and the point, nom_process stays 1 as in the kit's libraries
        assert!(text.contains("  nom_process : 1;\n"));
        assert!(text.contains("  operating_conditions (tt_1p20V_25C) {\n    process : 1;\n    voltage : 1.2;\n    temperature : 25;\n  }\n"));
        assert!(text.contains("  default_operating_conditions : tt_1p20V_25C;\n"));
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
            ("operating_conditions name", |l| l.conditions = "ss 1p08V".into()),
            ("operating_conditions name", |l| l.conditions = String::new()),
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
