// SPICE text

use anyhow::{Result, anyhow, bail, ensure};
use std::collections::BTreeMap;

/// Fills every {name} field of a template and fails on any left over.
pub fn fill(template: &str, fields: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = template.to_string();
    for (name, value) in fields {
        out = out.replace(&format!("{{{name}}}"), value);
    }
    if let Some(start) = out.find('{') {
        let rest = &out[start..];
        let end = rest.find('}').map(|e| e + 1).unwrap_or(rest.len().min(20));
        bail!("template field {} has no value", &rest[..end]);
    }
    Ok(out)
}

/// Formats a number for a deck, never as an expression.
pub fn number(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    if text == "-0" { "0".to_string() } else { text }
}

/// Reads a SPICE number with an optional scale suffix, such as 0.05n or 1.2.
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "meg" => 1e6,
        "g" => 1e9,
        "t" => 1e12,
        other => bail!("'{text}' has an unknown scale suffix '{other}'"),
    };
    let value: f64 = digits.parse().map_err(|_| anyhow!("'{text}' is not a number"))?;
    ensure!(value.is_finite(), "'{text}' is not finite");
    Ok(value * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn scale_suffixes_are_read() {
        // 0.05 ns, 15.778 fF, 1.5625 fs written as 1.5625e-3 ps, 5 MOhm
        let cases = [("0.05n", 5e-11), ("0.015778p", 1.5778e-14), ("1.5625e-3P", 1.5625e-15), ("5meg", 5e6), ("1.2", 1.2), ("-1n", -1e-9), ("3k", 3e3), ("2f", 2e-15)];
        for (text, value) in cases {
            let read = spice_number(text).unwrap();
            assert!((read - value).abs() <= 1e-12 * value.abs(), "{text} read as {read}, not {value}");
        }
    }

    #[test]
    fn garbled_numbers_fail() {
        for text in ["1.2x", "n", "", "1.2.3n", "1e400", "0.05ns"] {
            assert!(spice_number(text).is_err(), "{text} must fail");
        }
    }
}
