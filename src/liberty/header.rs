// Liberty header and grid reading

use super::reader::{Group, parse_groups};
use crate::table::{Grid, KINDS};
use anyhow::{Context, Result, anyhow, bail, ensure};
use serde::{Deserialize, Serialize};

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
    pub(crate) fn thresholds(&self) -> [(&'static str, f64); 9] {
        [
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_threshold_pct_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_threshold_pct_fall),
            ("slew_upper_threshold_pct_rise", self.slew_upper_threshold_pct_rise),
            ("slew_upper_threshold_pct_fall", self.slew_upper_threshold_pct_fall),
            ("slew_derate_from_library", self.slew_derate_from_library),
        ]
    }
}

// Reading

/// The one library group of a Liberty text.
fn parse_library(text: &str) -> Result<Group> {
    let top = parse_groups(text)?;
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

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    const STDCELL: &str = "libs.ref/sg13g2_stdcell";
    const TYP: &str = "lib/sg13g2_stdcell_typ_1p20V_25C.lib";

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
}
