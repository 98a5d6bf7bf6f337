// Cell LEF reading

use anyhow::{Context, Result, anyhow, bail};

/// Lines of one macro between its MACRO and END lines, split into words, with comments left out.
fn macro_lines<'a>(lef: &'a str, cell: &str) -> Result<Vec<Vec<&'a str>>> {
    let mut lines = lef.lines().map(|line| line.find('#').map_or(line, |at| &line[..at]).split_whitespace().collect::<Vec<_>>());
    lines.by_ref().find(|words| matches!(words.as_slice(), ["MACRO", name, ..] if *name == cell)).with_context(|| format!("LEF has no MACRO {cell}"))?;
    let mut body = Vec::new();
    for words in lines {
        if matches!(words.as_slice(), ["END", name] if *name == cell) {
            return Ok(body);
        }
        body.push(words);
    }
    bail!("LEF MACRO {cell} has no END {cell}")
}

/// Input and output pins of a cell, in LEF order.
pub fn lef_pins(lef: &str, cell: &str) -> Result<(Vec<String>, Vec<String>)> {
    let mut pin: Option<String> = None;
    let (mut inputs, mut outputs) = (Vec::new(), Vec::new());
    for words in macro_lines(lef, cell)? {
        match words.as_slice() {
            ["PIN", name, ..] => pin = Some(name.to_string()),
            ["DIRECTION", direction, ..] => {
                let name = pin.clone().context("DIRECTION outside a PIN")?;
                let supply = name == "VDD" || name == "VSS";
                match *direction {
                    "INPUT" if !supply => inputs.push(name),
                    "OUTPUT" if !supply => outputs.push(name),
                    _ => {}
                }
            }
            _ => {}
        }
    }
    if inputs.is_empty() || outputs.is_empty() {
        bail!("LEF macro {cell} has no signal input or output");
    }
    Ok((inputs, outputs))
}

/// Area of a cell in um2, its SIZE width times height.
pub fn lef_area(lef: &str, cell: &str) -> Result<f64> {
    let body: Vec<&str> = macro_lines(lef, cell)?.into_iter().flatten().collect();

    // size statement
    let at = body.iter().position(|w| *w == "SIZE").ok_or_else(|| anyhow!("LEF MACRO {cell} has no SIZE"))?;
    let [width, "BY", height, ";"] = body.get(at + 1..at + 5).unwrap_or_default() else {
        bail!("LEF MACRO {cell} has a malformed SIZE statement");
    };
    let size = |s: &str| -> Result<f64> { s.parse::<f64>().ok().filter(|x| x.is_finite() && *x > 0.0).ok_or_else(|| anyhow!("LEF MACRO {cell} has SIZE value '{s}', which is not a positive number")) };
    Ok(size(width)? * size(height)?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    fn kit_lef() -> String {
        std::fs::read_to_string(Kit::open("ihp-sg13g2").unwrap().lef_path()).unwrap()
    }

    #[test]
    fn supply_pins_are_not_signals() {
        let lef = "MACRO cell_a\n  PIN A\n    DIRECTION INPUT ;\n  END A\n  PIN VDD\n    DIRECTION INPUT ;\n    USE POWER ;\n  END VDD\n  \
                   PIN VSS\n    DIRECTION OUTPUT ;\n    USE GROUND ;\n  END VSS\n  PIN Y\n    DIRECTION OUTPUT ;\n  END Y\nEND cell_a\n";
        let (inputs, outputs) = lef_pins(lef, "cell_a").unwrap();
        assert_eq!(inputs, ["A"]);
        assert_eq!(outputs, ["Y"]);
    }

    #[test]
    fn lef_pins_of_inv_2() {
        let lef = kit_lef();
        let (inputs, outputs) = lef_pins(&lef, "sg13g2_inv_2").unwrap();
        assert_eq!(inputs, ["A"]);
        assert_eq!(outputs, ["Y"]);
        assert!(lef_pins(&lef, "sg13g2_nosuch").is_err());
    }

    #[test]
    fn kit_lef_area() {
        let lef = kit_lef();
        let area = lef_area(&lef, "sg13g2_inv_2").unwrap();
        assert!((area - 1.92 * 3.78).abs() < 1e-12, "{area}");
        let message = format!("{:#}", lef_area(&lef, "sg13g2_nocell_1").unwrap_err());
        println!("missing macro: {message}");
        assert!(message.contains("sg13g2_nocell_1"), "{message}");
        assert!(lef_area("MACRO cell_a\n  CLASS CORE ;\nEND cell_a\n", "cell_a").is_err());
    }

    #[test]
    fn both_readers_stop_at_the_end_of_their_macro() {
        println!("lef_pins and lef_area: pins and SIZE of the next macro are not taken, a comment is no statement, and a macro without END fails");

        // cell_a has no output and no SIZE of its own, cell_b has both
        let lef = "MACRO cell_a\n  PIN A\n    DIRECTION INPUT ;\n  END A\n  # SIZE 1 BY 2 ;\nEND cell_a\n\
                   MACRO cell_b\n  SIZE 0.5 BY 4 ;\n  PIN Y\n    DIRECTION OUTPUT ;\n  END Y\nEND cell_b\n";
        assert!(lef_pins(lef, "cell_a").unwrap_err().to_string().contains("no signal input or output"));
        assert!(lef_area(lef, "cell_a").unwrap_err().to_string().contains("has no SIZE"));
        assert_eq!(lef_area(lef, "cell_b").unwrap(), 2.0);
        let open = "MACRO cell_a\n  SIZE 1 BY 2 ;\n  PIN A\n    DIRECTION INPUT ;\n  END A\n";
        assert_eq!(lef_pins(open, "cell_a").unwrap_err().to_string(), "LEF MACRO cell_a has no END cell_a");
        assert_eq!(lef_area(open, "cell_a").unwrap_err().to_string(), "LEF MACRO cell_a has no END cell_a");
    }
}
