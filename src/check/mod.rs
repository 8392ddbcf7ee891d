// ---------------------------------------------------------------------------
// check/mod.rs : independent Monte Carlo check of the sigma tables
// ---------------------------------------------------------------------------

pub mod draws;

use std::collections::BTreeSet;
use std::path::PathBuf;

use anyhow::{anyhow, bail, Result};

use crate::flow::Setup;
use crate::kit::{self, Section};

// ---------------------------------------------------------------------------
// Models with local mismatch
// ---------------------------------------------------------------------------

/// The corner's section with local mismatch on, as the kit names it (tt_mm for tt).
pub fn mismatch_section(context: &Setup) -> Result<Section> {
    kit::read_section(&context.paths.models, &format!("{}_mm", context.spec.corner.section))
}

/// Model text of a deck: the section's own `.param` lines, then the includes
/// that define the devices.
#[derive(Clone, Debug)]
pub struct Models {
    pub text: String,
    /// Every file the includes read, for the cache key.
    pub files: Vec<PathBuf>,
}

pub fn models(section: &Section, devices: &BTreeSet<String>) -> Result<Models> {
    let includes = kit::include_set(section, devices)?;
    let files = kit::include_closure(&includes)?;
    let mut text = String::new();
    for (key, value) in &section.params {
        text += &format!(".param {key}={value}\n");
    }
    for path in &includes {
        text += &format!(".include \"{}\"\n", path.display());
    }
    Ok(Models { text, files })
}

// ---------------------------------------------------------------------------
// Numbers
// ---------------------------------------------------------------------------

/// A SPICE number with its scale suffix, such as `420000u` or `1e+06u`.
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower
        .char_indices()
        .find(|&(k, c)| c.is_ascii_alphabetic() && !(c == 'e' && lower[k + 1..].starts_with(|d: char| d.is_ascii_digit() || d == '+' || d == '-')))
        .map(|(k, _)| k)
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().map_err(|_| anyhow!("unparsed number '{text}'"))?;
    let scale = if suffix.is_empty() {
        1.0
    } else if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            _ => bail!("unknown scale in '{text}'"),
        }
    };
    let value = value * scale;
    if !value.is_finite() {
        bail!("number '{text}' is not finite");
    }
    Ok(value)
}

/// A geometry figure for keys and decks: six decimals, trailing zeros dropped.
pub fn short_number(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spice_numbers() {
        assert!((spice_number("420000u").unwrap() - 0.42).abs() < 1e-12);
        assert!((spice_number("1e+06u").unwrap() - 1.0).abs() < 1e-12);
        assert!((spice_number("150000u").unwrap() - 0.15).abs() < 1e-12);
        assert!((spice_number("2.5meg").unwrap() - 2.5e6).abs() < 1e-6);
        assert_eq!(spice_number("0.15").unwrap(), 0.15);
        assert!((spice_number("3e-9").unwrap() - 3e-9).abs() < 1e-24);
        assert!(spice_number("w").is_err());
        assert!(spice_number("1.2.3u").is_err());
        assert!(spice_number("4x").is_err());
    }

    #[test]
    fn short_numbers() {
        assert_eq!(short_number(spice_number("420000u").unwrap()), "0.42");
        assert_eq!(short_number(spice_number("1e+06u").unwrap()), "1");
        assert_eq!(short_number(0.15), "0.15");
    }
}
