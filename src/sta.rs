// OpenSTA path reports

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// One pin of a timed path, with its edge, slew and arrival in ns.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PathPoint {
    pub pin: String,
    pub cell: String,
    pub rise: bool,
    pub slew: f64,
    pub arrival: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TimedPath {
    pub start: String,
    pub end: String,
    pub points: Vec<PathPoint>,
    pub arrival: f64,
}

impl TimedPath {
    /// Pins and edges in the report's own notation, such as "b[0] ^ _55_/B ^ _55_/Y v".
    pub fn text(&self) -> String {
        self.points.iter().map(|p| format!("{} {}", p.pin, if p.rise { "^" } else { "v" })).collect::<Vec<_>>().join(" ")
    }

    /// Start and end with their edges and the number of cells between, such as "in ^ to out v through 8 cells".
    pub fn ends(&self) -> String {
        let edge = |rise: bool| if rise { "^" } else { "v" };
        let (first, last) = (&self.points[0], &self.points[self.points.len() - 1]);
        let cells = self.points.iter().filter(|p| p.cell != "in" && p.cell != "out").count() / 2;
        format!("{} {} to {} {} through {cells} cells", first.pin, edge(first.rise), last.pin, edge(last.rise))
    }
}

/// Settings of one OpenSTA run of tcl/time_paths.tcl.
pub struct Timing<'a> {
    pub liberty: &'a Path,
    pub netlist: &'a Path,
    pub top: &'a str,
    pub mode: &'a str,
    pub slew: f64,
    pub load: f64,
    pub paths: usize,
    pub sdf: Option<&'a Path>,
    /// Mode "case": the path to time again under its own vector
    pub case: Option<Case<'a>>,
}

/// A path timed again under its own vector: the constant of every other primary input, and the path.
pub struct Case<'a> {
    pub constants: &'a [(String, bool)],
    pub path: &'a TimedPath,
}

/// Runs OpenSTA on the script, keeps its output as LOG and returns the reports by name.
pub fn time(script: &Path, timing: &Timing, log: &Path) -> Result<BTreeMap<String, Vec<TimedPath>>> {
    if !timing.liberty.is_file() {
        bail!("the Liberty file {} does not exist, so its paths cannot be timed", timing.liberty.display());
    }
    let mut command = Command::new("sta");
    command
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .env("EBCOR_LIBERTY", timing.liberty)
        .env("EBCOR_NETLIST", timing.netlist)
        .env("EBCOR_TOP", timing.top)
        .env("EBCOR_MODE", timing.mode)
        .env("EBCOR_SLEW", format!("{}", timing.slew))
        .env("EBCOR_LOAD", format!("{}", timing.load))
        .env("EBCOR_PATHS", timing.paths.to_string());
    if let Some(sdf) = timing.sdf {
        command.env("EBCOR_SDF", sdf);
    }
    if let Some(case) = &timing.case {
        let constants: Vec<String> = case.constants.iter().map(|(port, high)| format!("{port} {}", *high as u8)).collect();
        let points: Vec<String> = case.path.points.iter().map(|p| format!("{} {}", p.pin, if p.rise { "rise" } else { "fall" })).collect();
        command.env("EBCOR_CASE", constants.join(" ")).env("EBCOR_THROUGH", points.join(" "));
    }
    let output = command.output().context("starting sta (OpenSTA)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(log, &text).with_context(|| format!("writing {}", log.display()))?;
    if !output.status.success() {
        bail!("sta exited with {} on {} (log {})", output.status, timing.netlist.display(), log.display());
    }
    parse_output(&text).with_context(|| format!("reading the OpenSTA output of {} (log {})", timing.netlist.display(), log.display()))
}

/// Whether a line is a tool's warning or error, such as "Warning: ..." or "Error 2201: ...".
///
/// Only the first word counts, so that a net or instance whose name holds the word is no message.
pub fn is_message(line: &str) -> bool {
    let first = line.split_whitespace().next().unwrap_or("").trim_end_matches(':').to_ascii_lowercase();
    first == "warning" || first == "error"
}

/// Splits the script's output into named reports and fails on any warning or error.
pub fn parse_output(text: &str) -> Result<BTreeMap<String, Vec<TimedPath>>> {
    for (number, line) in text.lines().enumerate() {
        if is_message(line) {
            bail!("line {}: OpenSTA reported \"{}\"", number + 1, line.trim());
        }
    }
    if !text.lines().any(|l| l.trim() == "ebcor time_paths done") {
        bail!("the output ends before the script's last line, so it is truncated");
    }

    let mut reports = BTreeMap::new();
    let mut open: Option<(String, Vec<&str>)> = None;
    for line in text.lines() {
        if let Some(name) = line.strip_prefix("ebcor report begin ") {
            if let Some((previous, _)) = &open {
                bail!("report {previous} has no end line");
            }
            open = Some((name.trim().to_string(), Vec::new()));
        } else if let Some(name) = line.strip_prefix("ebcor report end ") {
            let Some((current, lines)) = open.take() else { bail!("report end {} has no begin line", name.trim()) };
            if current != name.trim() {
                bail!("report {current} ends as {}", name.trim());
            }
            let paths = parse_report(&lines).with_context(|| format!("report {current}"))?;
            if reports.insert(current.clone(), paths).is_some() {
                bail!("report {current} appears twice");
            }
        } else if let Some((_, lines)) = open.as_mut() {
            lines.push(line);
        }
    }
    if let Some((name, _)) = open {
        bail!("report {name} has no end line");
    }
    Ok(reports)
}

fn parse_report(lines: &[&str]) -> Result<Vec<TimedPath>> {
    let mut blocks: Vec<Vec<&str>> = Vec::new();
    for line in lines {
        if line.starts_with("Startpoint:") {
            blocks.push(Vec::new());
        }
        if let Some(block) = blocks.last_mut() {
            block.push(line);
        } else if !line.trim().is_empty() {
            bail!("unexpected line before the first path: \"{}\"", line.trim());
        }
    }
    if blocks.is_empty() {
        bail!("no path was reported");
    }
    blocks.iter().enumerate().map(|(i, b)| parse_path(b).with_context(|| format!("path {}", i + 1))).collect()
}

fn number(word: &str) -> Result<f64> {
    word.parse::<f64>().with_context(|| format!("\"{word}\" is not a number"))
}

fn parse_path(lines: &[&str]) -> Result<TimedPath> {
    let field = |label: &str| -> Result<String> {
        let line = lines.iter().find(|l| l.starts_with(label)).with_context(|| format!("no {label} line"))?;
        let word = line[label.len()..].split_whitespace().next().with_context(|| format!("{label} names no pin"))?;
        Ok(word.to_string())
    };
    let start = field("Startpoint:")?;
    let end = field("Endpoint:")?;

    // Read pin rows up to the arrival line
    let mut points = Vec::new();
    let mut arrival = None;
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.contains("data arrival time") {
            arrival = Some(number(words.first().context("arrival line has no value")?)?);
            break;
        }
        let Some(last) = words.last() else { continue };
        let description = words.iter().position(|w| w.parse::<f64>().is_err()).map(|i| words[i]);
        if !(last.starts_with('(') && last.ends_with(')')) || description == Some("clock") {
            continue;
        }
        if words.len() < 5 {
            bail!("pin row is too short: \"{}\"", line.trim());
        }
        let edge = words[words.len() - 3];
        let rise = match edge {
            "^" => true,
            "v" => false,
            _ => bail!("pin row has no edge: \"{}\"", line.trim()),
        };
        let values = &words[..words.len() - 3];
        if !(3..=4).contains(&values.len()) {
            bail!("pin row has {} values where 3 or 4 were expected: \"{}\"", values.len(), line.trim());
        }
        points.push(PathPoint {
            pin: words[words.len() - 2].to_string(),
            cell: last[1..last.len() - 1].to_string(),
            rise,
            slew: number(values[values.len() - 3])?,
            arrival: number(values[values.len() - 1])?,
        });
    }
    let arrival = arrival.context("no data arrival time line")?;
    if !lines.iter().any(|l| l.contains("slack (")) {
        bail!("no slack line, so the path is cut short");
    }

    // Check the rows against the path's ends
    let (Some(first), Some(last)) = (points.first(), points.last()) else { bail!("no pin rows") };
    if points.len() < 3 {
        bail!("{} pin rows, too few for a path through a cell", points.len());
    }
    if first.pin != start || first.cell != "in" {
        bail!("first pin row {} ({}) is not the startpoint {start} as an input port", first.pin, first.cell);
    }
    if last.pin != end || last.cell != "out" {
        bail!("last pin row {} ({}) is not the endpoint {end} as an output port", last.pin, last.cell);
    }
    if (last.arrival - arrival).abs() > 1e-9 {
        bail!("arrival at {end} is {} but the data arrival time is {arrival}", last.arrival);
    }
    Ok(TimedPath { start, end, points, arrival })
}

#[cfg(test)]
mod tests {
    use super::*;

    const PATH: &str = "\
Startpoint: in_a (input port clocked by virtual)
Endpoint: out_a (output port clocked by virtual)
Path Group: virtual
Path Type: max

       Cap       Slew      Delay       Time   Description
-----------------------------------------------------------------------------------
              0.00000    0.00000    0.00000   clock virtual (rise edge)
                         0.00000    0.00000   clock network delay (ideal)
                         0.00000    0.00000 ^ input external delay
   0.00668    0.10000    0.00000    0.00000 ^ in_a (in)
              0.10000    0.00000    0.00000 ^ s1/A (sg13g2_inv_2)
   0.00668    0.03086    0.05273    0.05273 v s1/Y (sg13g2_inv_2)
              0.03086    0.00000    0.05273 v s2/A (sg13g2_inv_2)
   0.01000    0.02771    0.03688    0.08961 ^ s2/Y (sg13g2_inv_2)
              0.02771    0.00000    0.08961 ^ out_a (out)
                                    0.08961   data arrival time

              0.00000 1000.00000 1000.00000   clock virtual (rise edge)
                                 1000.00000   data required time
-----------------------------------------------------------------------------------
                                  999.91039   slack (MET)
";

    fn wrapped(body: &str) -> String {
        format!("ebcor report begin a rise\n{body}\nebcor report end a rise\nebcor time_paths done\n")
    }

    #[test]
    fn reads_pins_edges_and_arrival() {
        println!("a two-inverter path with both edges");
        let reports = parse_output(&wrapped(PATH)).unwrap();
        let path = &reports["a rise"][0];
        assert_eq!(path.start, "in_a");
        assert_eq!(path.end, "out_a");
        assert_eq!(path.text(), "in_a ^ s1/A ^ s1/Y v s2/A v s2/Y ^ out_a ^");
        assert_eq!(path.points[2].cell, "sg13g2_inv_2");
        assert_eq!(path.points[2].slew, 0.03086);
        assert_eq!(path.points[2].arrival, 0.05273);
        assert_eq!(path.arrival, 0.08961);
        assert_eq!(path.ends(), "in_a ^ to out_a ^ through 2 cells");
    }

    #[test]
    fn truncated_or_garbled_output_fails() {
        println!("output cut before the script's end");
        let whole = wrapped(PATH);
        let cut = &whole[..whole.find("ebcor time_paths done").unwrap()];
        assert!(parse_output(cut).is_err());

        println!("a path cut before its slack line, with the end lines still present");
        let short = &PATH[..PATH.find("              0.00000 1000").unwrap()];
        let error = format!("{:#}", parse_output(&wrapped(short)).unwrap_err());
        assert!(error.contains("slack"), "{error}");

        println!("a report with no end line");
        assert!(parse_output(&format!("ebcor report begin a rise\n{PATH}\nebcor time_paths done\n")).is_err());

        println!("a pin row with a garbled number");
        assert!(parse_output(&wrapped(&PATH.replace("0.05273 v s1/Y", "0.0x273 v s1/Y"))).is_err());

        println!("a pin row with no edge");
        assert!(parse_output(&wrapped(&PATH.replace("0.05273 v s1/Y", "0.05273 s1/Y"))).is_err());

        println!("an arrival line that disagrees with the last pin");
        assert!(parse_output(&wrapped(&PATH.replace("0.08961   data arrival", "0.09961   data arrival"))).is_err());

        println!("no path at all");
        assert!(parse_output(&wrapped("No paths found.")).is_err());

        println!("a warning anywhere");
        let warned = format!("Warning: ebcor_x.lib line 4, unknown attribute.\n{}", wrapped(PATH));
        assert!(format!("{:#}", parse_output(&warned).unwrap_err()).contains("line 1"));
    }

    #[test]
    fn messages_are_told_by_their_first_word() {
        println!("warnings and errors of OpenSTA and Yosys, and rows that only name the word");
        assert!(is_message("Warning: ebcor_x.lib line 4, unknown attribute."));
        assert!(is_message("Error 2201: x.tcl line 1, get_property failed."));
        assert!(is_message("ERROR: Can't open the liberty file."));
        assert!(!is_message("   0.00583    0.07613    0.12169    0.12169 ^ error_s1/Y (sg13g2_xnor2_1)"));
        assert!(!is_message("Endpoint: warning_out (output port clocked by virtual)"));
        let named = wrapped(&PATH.replace("s1/", "error_s1/"));
        assert_eq!(parse_output(&named).unwrap()["a rise"][0].points[2].pin, "error_s1/Y");
    }

    #[test]
    fn missing_liberty_fails_before_sta_runs() {
        println!("a Liberty file that does not exist");
        let folder = tempfile::tempdir().unwrap();
        let missing = folder.path().join("ebcor_none.lib");
        let timing = Timing { liberty: &missing, netlist: &missing, top: "t", mode: "chains", slew: 0.1, load: 0.01, paths: 1, sdf: None, case: None };
        let error = format!("{:#}", time(Path::new("tcl/time_paths.tcl"), &timing, &folder.path().join("sta.log")).unwrap_err());
        assert!(error.contains("ebcor_none.lib does not exist"), "{error}");
    }

    #[test]
    fn error_line_fails() {
        println!("an Error line before the reports fails at line 1");
        let failed = format!("Error: cannot read ebcor_x.v.\n{}", wrapped(PATH));
        let error = format!("{:#}", parse_output(&failed).unwrap_err());
        assert!(error.contains("line 1"), "{error}");
    }

    #[test]
    fn unpaired_report_lines_fail() {
        println!("a report that begins inside another");
        let nested = format!("ebcor report begin a rise\n{PATH}\nebcor report begin b rise\n{PATH}\nebcor report end b rise\nebcor time_paths done\n");
        let error = format!("{:#}", parse_output(&nested).unwrap_err());
        assert!(error.contains("report a rise has no end line"), "{error}");

        println!("a report that ends under another name");
        let renamed = format!("ebcor report begin a rise\n{PATH}\nebcor report end a fall\nebcor time_paths done\n");
        let error = format!("{:#}", parse_output(&renamed).unwrap_err());
        assert!(error.contains("report a rise ends as a fall"), "{error}");
    }

    #[test]
    fn path_must_start_at_an_input_port_and_pass_a_cell() {
        println!("a path of its two ports alone");
        let ports: String = PATH.lines().filter(|l| !l.contains("(sg13g2_inv_2)")).map(|l| format!("{l}\n")).collect();
        let error = format!("{:#}", parse_output(&wrapped(&ports)).unwrap_err());
        assert!(error.contains("2 pin rows, too few"), "{error}");

        println!("a path whose first row is no input port");
        let error = format!("{:#}", parse_output(&wrapped(&PATH.replace("^ in_a (in)", "^ in_a (inout)"))).unwrap_err());
        assert!(error.contains("is not the startpoint in_a as an input port"), "{error}");
    }
}
