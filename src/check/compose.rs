// ---------------------------------------------------------------------------
// check/compose.rs : path sigma from the library with slew propagation
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::aocv::edge;
use crate::kit::shipped::{Shipped, ShippedTable, ShippedTiming};

// ---------------------------------------------------------------------------
// OpenSTA's report
// ---------------------------------------------------------------------------

/// One stage of a path as OpenSTA reports it, in library units.
#[derive(Clone, Debug, PartialEq)]
pub struct StagePoint {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub input_rise: bool,
    pub output_rise: bool,
    /// Transition at the stage's input pin.
    pub slew: f64,
    /// Capacitance on the stage's output net.
    pub load: f64,
    pub delay: f64,
}

/// One reported path, by the edge at its end.
#[derive(Clone, Debug, PartialEq)]
pub struct ReportedPath {
    pub end_rise: bool,
    pub stages: Vec<StagePoint>,
    pub arrival: f64,
}

/// A point line: its numbers, edge and description.
fn point(line: &str) -> Option<(Vec<f64>, bool, String)> {
    let tokens: Vec<&str> = line.split_whitespace().collect();
    let edge = tokens.iter().position(|t| *t == "^" || *t == "v")?;
    let numbers = tokens[..edge].iter().map(|t| t.parse::<f64>().ok()).collect::<Option<Vec<f64>>>()?;
    Some((numbers, tokens[edge] == "^", tokens[edge + 1..].join(" ")))
}

/// `INSTANCE/PIN (CELL)`
fn pin_point(description: &str) -> Option<(String, String, String)> {
    let (pin, cell) = description.split_once(' ')?;
    let cell = cell.strip_prefix('(')?.strip_suffix(')')?;
    let (instance, pin) = pin.rsplit_once('/')?;
    Some((instance.to_string(), pin.to_string(), cell.to_string()))
}

/// Lines of a `report_checks -format full -fields {slew cap input_pins}`
/// block that carry no point.
fn known_line(line: &str) -> bool {
    let trimmed = line.trim();
    trimmed.is_empty()
        || trimmed.chars().all(|c| c == '-')
        || ["Startpoint:", "Endpoint:", "Path Group:", "Path Type:", "(Path is unconstrained)"].iter().any(|p| trimmed.starts_with(p))
        || trimmed.split_whitespace().collect::<Vec<_>>() == ["Cap", "Slew", "Delay", "Time", "Description"]
        || (trimmed.ends_with("data arrival time") && trimmed.split_whitespace().next().is_some_and(|t| t.parse::<f64>().is_ok()))
}

/// One path report: stages from each pair of an input pin line and the
/// output pin line of the same instance that follows it.
pub fn parse_path(text: &str, end_rise: bool) -> Result<ReportedPath> {
    ensure!(!text.contains("No paths found"), "OpenSTA found no path");
    let mut stages = Vec::new();
    let mut pending: Option<(String, String, String, bool, f64)> = None;
    let mut arrival = None;
    for line in text.lines() {
        if known_line(line) {
            if line.trim().ends_with("data arrival time") {
                arrival = line.split_whitespace().next().and_then(|t| t.parse::<f64>().ok());
            }
            continue;
        }
        let (numbers, rise, description) = point(line).ok_or_else(|| anyhow!("OpenSTA report line not understood: '{line}'"))?;
        let Some((instance, pin, cell)) = pin_point(&description) else {
            let known = ["input external delay", "clock network delay (ideal)"].contains(&description.as_str())
                || description.starts_with("clock ")
                || description.ends_with(" (in)")
                || description.ends_with(" (out)");
            ensure!(known, "OpenSTA report line not understood: '{line}'");
            continue;
        };
        match numbers.len() {
            // input pin: slew, delay, time
            3 => pending = Some((instance, pin, cell, rise, numbers[0])),
            // output pin: cap, slew, delay, time
            4 => {
                let (from, input, from_cell, input_rise, slew) = pending.take().ok_or_else(|| anyhow!("output pin {instance}/{pin} with no input pin before it"))?;
                ensure!(from == instance && from_cell == cell, "output pin {instance}/{pin} follows the input pin of {from}");
                stages.push(StagePoint { instance, cell, input, output: pin, input_rise, output_rise: rise, slew, load: numbers[0], delay: numbers[2] });
            }
            count => bail!("OpenSTA report line with {count} numbers: '{line}'"),
        }
    }
    ensure!(pending.is_none(), "an input pin with no output pin after it ends the report");
    ensure!(!stages.is_empty(), "the report holds no stage");
    let arrival = arrival.ok_or_else(|| anyhow!("the report gives no data arrival time"))?;
    ensure!(stages.last().is_some_and(|s| s.output_rise == end_rise), "the report ends on the other edge");
    Ok(ReportedPath { end_rise, stages, arrival })
}

/// Both reports of a derated run, each between `path: report EDGE` and `path: end of report`.
pub fn parse_reports(text: &str) -> Result<Vec<ReportedPath>> {
    let mut found = Vec::new();
    for rise in [true, false] {
        let start = format!("path: report {}", edge(rise));
        let from = text.find(&start).ok_or_else(|| anyhow!("no '{start}' in OpenSTA's output"))? + start.len();
        let length = text[from..].find("path: end of report").ok_or_else(|| anyhow!("the {} report has no end", edge(rise)))?;
        found.push(parse_path(&text[from..from + length], rise).with_context(|| format!("the {} report", edge(rise)))?);
    }
    Ok(found)
}

/// Numbers after each key of a `path: KIND EDGE key value ...` line.
fn figures(text: &str, kind: &str, rise: bool, keys: &[&str]) -> Result<Vec<f64>> {
    let start = format!("path: {kind} {} ", edge(rise));
    let lines: Vec<&str> = text.lines().filter(|l| l.starts_with(&start)).collect();
    let [line] = lines.as_slice() else {
        bail!("{} '{}' lines in OpenSTA's output, one expected", lines.len(), start.trim());
    };
    let tokens: Vec<&str> = line[start.len()..].split_whitespace().collect();
    ensure!(tokens.len() == 2 * keys.len(), "'{line}' is not understood");
    keys.iter()
        .enumerate()
        .map(|(k, key)| {
            ensure!(tokens[2 * k] == *key, "'{line}' has no {key} in its place");
            let value: f64 = tokens[2 * k + 1].parse().with_context(|| format!("'{line}': {key} is not a number"))?;
            ensure!(value.is_finite(), "'{line}': {key} is not finite");
            Ok(value)
        })
        .collect()
}

/// Early and late arrival at the end, by end edge, library units.
pub fn parse_derated(text: &str) -> Result<BTreeMap<bool, (f64, f64)>> {
    [true, false]
        .iter()
        .map(|&rise| {
            let found = figures(text, "derated", rise, &["early", "late"])?;
            Ok((rise, (found[0], found[1])))
        })
        .collect()
}

/// POCV figures at the end, by end edge, library units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pocv {
    pub mean: f64,
    pub sigma: f64,
    pub late: f64,
    pub quantile: f64,
}

pub fn parse_pocv(text: &str) -> Result<BTreeMap<bool, Pocv>> {
    [true, false]
        .iter()
        .map(|&rise| {
            let found = figures(text, "pocv", rise, &["mean", "sigma", "late", "quantile"])?;
            Ok((rise, Pocv { mean: found[0], sigma: found[1], late: found[2], quantile: found[3] }))
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

/// Segment of an increasing index that holds `x`, or the end segment past
/// either end, and the share of the way along it.
fn segment(index: &[f64], x: f64) -> Result<(usize, f64)> {
    ensure!(index.len() >= 2, "an index of {} points", index.len());
    ensure!(index.windows(2).all(|w| w[1] > w[0]), "an index that does not increase");
    ensure!(x.is_finite(), "a lookup at {x}");
    let mut i = 0;
    while i + 2 < index.len() && x > index[i + 1] {
        i += 1;
    }
    Ok((i, (x - index[i]) / (index[i + 1] - index[i])))
}

fn corners(table: &ShippedTable, x: f64, y: f64) -> Result<(usize, usize, f64, f64)> {
    ensure!(table.values.len() == table.index_1.len() && table.values.iter().all(|r| r.len() == table.index_2.len()), "table values do not match its indices");
    let (i, tx) = segment(&table.index_1, x)?;
    let (j, ty) = segment(&table.index_2, y)?;
    Ok((i, j, tx, ty))
}

/// Bilinear value, linear past the ends, as timing tools take it.
pub fn value(table: &ShippedTable, x: f64, y: f64) -> Result<f64> {
    let (i, j, tx, ty) = corners(table, x, y)?;
    let v = &table.values;
    Ok(v[i][j] * (1.0 - tx) * (1.0 - ty) + v[i + 1][j] * tx * (1.0 - ty) + v[i][j + 1] * (1.0 - tx) * ty + v[i + 1][j + 1] * tx * ty)
}

/// Slope against the first index (input slew) of that same surface.
pub fn slope(table: &ShippedTable, x: f64, y: f64) -> Result<f64> {
    let (i, j, _, ty) = corners(table, x, y)?;
    let v = &table.values;
    let low = v[i][j] * (1.0 - ty) + v[i][j + 1] * ty;
    let high = v[i + 1][j] * (1.0 - ty) + v[i + 1][j + 1] * ty;
    Ok((high - low) / (table.index_1[i + 1] - table.index_1[i]))
}

// ---------------------------------------------------------------------------
// Composition
// ---------------------------------------------------------------------------

/// One stage's figures from the written library at its slew and load, library units.
#[derive(Clone, Debug, PartialEq)]
pub struct StageSigma {
    pub label: String,
    pub delay_sigma: f64,
    pub transition_sigma: f64,
    /// Slopes of delay and of output transition against input slew.
    pub delay_slope: f64,
    pub transition_slope: f64,
}

fn timing<'a>(library: &'a Shipped, stage: &StagePoint) -> Result<&'a ShippedTiming> {
    let cell = library.cell(&stage.cell)?;
    let found: Vec<&ShippedTiming> = cell
        .timings
        .iter()
        .filter(|t| t.pin == stage.output && t.related_pin.split_whitespace().any(|r| r == stage.input))
        .filter(|t| t.tables.contains_key("cell_rise") || t.tables.contains_key("cell_fall"))
        .collect();
    let [one] = found.as_slice() else {
        bail!("{} has {} timing groups from {} to {}, one expected", stage.cell, found.len(), stage.input, stage.output);
    };
    Ok(one)
}

/// The stage's sigma and slopes from the written tables of its output edge.
pub fn stage_sigma(library: &Shipped, stage: &StagePoint) -> Result<StageSigma> {
    let group = timing(library, stage)?;
    let word = edge(stage.output_rise);
    let table = |kind: String| -> Result<&ShippedTable> {
        group.tables.get(&kind).ok_or_else(|| anyhow!("{} {} -> {} has no {kind} in the written library", stage.cell, stage.input, stage.output))
    };
    let (x, y) = (stage.slew, stage.load);
    let found = StageSigma {
        label: format!("{} {} {}->{} {word}", stage.instance, stage.cell.trim_start_matches("sky130_fd_sc_hd__"), stage.input, stage.output),
        delay_sigma: value(table(format!("ocv_sigma_cell_{word}"))?, x, y)?,
        transition_sigma: value(table(format!("ocv_sigma_{word}_transition"))?, x, y)?,
        delay_slope: slope(table(format!("cell_{word}"))?, x, y)?,
        transition_slope: slope(table(format!("{word}_transition"))?, x, y)?,
    };
    ensure!(found.delay_sigma >= 0.0 && found.transition_sigma >= 0.0, "{}: a sigma below zero at slew {x} and load {y}", found.label);
    Ok(found)
}

/// The path sigma with slew propagation and the plain root sum of squares
/// of the stages' delay sigmas, library units.
#[derive(Clone, Debug, PartialEq)]
pub struct Composed {
    pub sigma: f64,
    pub plain: f64,
    /// Each stage's share: its delay sigma plus its transition sigma times
    /// the downstream slew sensitivity.
    pub contributions: Vec<f64>,
    pub sensitivities: Vec<f64>,
}

/// Stage k adds sigma_d(k) + sigma_t(k) S(k), with S(k) = s(k+1) + g(k+1) S(k+1)
/// and S of the last stage zero, and the stages add in quadrature. The delay
/// and transition sigma of one arc are taken as fully correlated.
pub fn compose(stages: &[StageSigma]) -> Result<Composed> {
    ensure!(!stages.is_empty(), "a path of no stages");
    let n = stages.len();
    let mut sensitivities = vec![0.0; n];
    for k in (0..n - 1).rev() {
        sensitivities[k] = stages[k + 1].delay_slope + stages[k + 1].transition_slope * sensitivities[k + 1];
    }
    let contributions: Vec<f64> = stages.iter().zip(&sensitivities).map(|(s, sensitivity)| s.delay_sigma + s.transition_sigma * sensitivity).collect();
    let sigma = contributions.iter().map(|c| c * c).sum::<f64>().sqrt();
    let plain = stages.iter().map(|s| s.delay_sigma * s.delay_sigma).sum::<f64>().sqrt();
    ensure!(sigma.is_finite() && plain.is_finite(), "a path sigma that is not finite");
    Ok(Composed { sigma, plain, contributions, sensitivities })
}

// ---------------------------------------------------------------------------
// Gates
// ---------------------------------------------------------------------------

/// (model - reference) / reference in percent.
pub fn error_pct(model: f64, reference: f64) -> Result<f64> {
    ensure!(model.is_finite() && reference.is_finite() && reference != 0.0, "no error of {model} against {reference}");
    Ok(100.0 * (model - reference) / reference)
}

/// A figure within `limit_pct` of its reference, either way.
pub fn within(model: f64, reference: f64, limit_pct: f64) -> Result<bool> {
    Ok(error_pct(model, reference)?.abs() <= limit_pct)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A 3 by 3 table whose corners all differ.
    fn table() -> ShippedTable {
        ShippedTable {
            variables: vec!["input_net_transition".into(), "total_output_net_capacitance".into()],
            index_1: vec![0.01, 0.05, 0.15],
            index_2: vec![0.001, 0.005, 0.021],
            values: vec![vec![0.010, 0.020, 0.060], vec![0.018, 0.030, 0.074], vec![0.030, 0.047, 0.101]],
        }
    }

    #[test]
    fn slopes_off_the_grid() {
        // inside: x = 0.02 (a quarter along 0.01-0.05), y = 0.002 (a quarter along 0.001-0.005)
        // low row at y: 0.010 + 0.25 (0.020 - 0.010) = 0.0125; high: 0.018 + 0.25 (0.030 - 0.018) = 0.021
        // slope = (0.021 - 0.0125) / 0.04 = 0.2125
        assert!((slope(&table(), 0.02, 0.002).unwrap() - 0.2125).abs() < 1e-12);
        assert!((value(&table(), 0.02, 0.002).unwrap() - (0.75 * 0.0125 + 0.25 * 0.021)).abs() < 1e-12);
        // last interval of both axes: x = 0.10 (half along 0.05-0.15), y = 0.017 (three quarters along 0.005-0.021)
        // low: 0.030 + 0.75 (0.074 - 0.030) = 0.063; high: 0.047 + 0.75 (0.101 - 0.047) = 0.0875; slope 0.0245 / 0.1
        assert!((slope(&table(), 0.10, 0.017).unwrap() - 0.245).abs() < 1e-12);
        // past the last slew the end segment carries on
        assert!((slope(&table(), 0.30, 0.017).unwrap() - 0.245).abs() < 1e-12);
        // another load row gives another slope
        assert!((slope(&table(), 0.02, 0.017).unwrap() - slope(&table(), 0.10, 0.017).unwrap()).abs() > 1e-3);
        let mut broken = table();
        broken.values[1].pop();
        assert!(slope(&broken, 0.02, 0.002).is_err());
        assert!(slope(&table(), f64::NAN, 0.002).is_err());
    }

    fn stage(delay: f64, transition: f64, s: f64, g: f64) -> StageSigma {
        StageSigma { label: "u".into(), delay_sigma: delay, transition_sigma: transition, delay_slope: s, transition_slope: g }
    }

    #[test]
    fn two_and_three_stages_by_hand() {
        // S1 = s2 = 0.3, so stage 1 adds 2 + 1.5 x 0.3 = 2.45 and stage 2 adds 3
        let two = compose(&[stage(2.0, 1.5, 0.2, 0.5), stage(3.0, 2.0, 0.3, 0.4)]).unwrap();
        assert!((two.sigma - (2.45_f64.powi(2) + 9.0).sqrt()).abs() < 1e-12);
        assert!((two.plain - 13.0_f64.sqrt()).abs() < 1e-12);
        // S1 = s2 + g2 s3 = 0.3 + 0.4 x 0.25 = 0.4, S2 = 0.25
        let three = compose(&[stage(2.0, 1.5, 0.2, 0.5), stage(3.0, 2.0, 0.3, 0.4), stage(1.0, 1.0, 0.25, 0.6)]).unwrap();
        assert!((three.sensitivities[0] - 0.4).abs() < 1e-12 && (three.sensitivities[1] - 0.25).abs() < 1e-12);
        let by_hand = ((2.0 + 1.5 * 0.4_f64).powi(2) + (3.0 + 2.0 * 0.25_f64).powi(2) + 1.0).sqrt();
        assert!((three.sigma - by_hand).abs() < 1e-12);
        assert!(compose(&[]).is_err());
    }

    #[test]
    fn gates_just_past_the_limit_both_ways() {
        assert!(within(110.0 - 1e-9, 100.0, 10.0).unwrap());
        assert!(!within(110.0 + 1e-9, 100.0, 10.0).unwrap());
        assert!(within(90.0 + 1e-9, 100.0, 10.0).unwrap());
        assert!(!within(90.0 - 1e-9, 100.0, 10.0).unwrap());
        assert!(within(119.99, 100.0, 20.0).unwrap() && !within(120.01, 100.0, 20.0).unwrap());
        assert!(within(80.01, 100.0, 20.0).unwrap() && !within(79.99, 100.0, 20.0).unwrap());
        assert!(within(1.0, 0.0, 10.0).is_err());
        assert!(within(f64::NAN, 1.0, 10.0).is_err());
    }

    const REPORT: &str = "Startpoint: a (input port clocked by launch)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

         Cap         Slew        Delay         Time   Description
-------------------------------------------------------------------------------------------
                             0.0000000    0.0000000 v input external delay
   0.0089846    0.1224740    0.0000000    0.0000000 v a (in)
                0.1224740    0.0000000    0.0000000 v u1/A (nokit_inv)
   0.0010901    0.0232377    0.0412088    0.0412088 ^ u1/Y (nokit_inv)
                0.0232377    0.0000000    0.0412088 ^ u2/A (nokit_buf)
   0.0010901    0.0190403    0.0466520    0.0878608 ^ u2/X (nokit_buf)
                0.0190403    0.0000000    0.0878608 ^ y (out)
                                          0.0878608   data arrival time
-------------------------------------------------------------------------------------------
(Path is unconstrained)
";

    #[test]
    fn report_read_and_garbled_report_fails() {
        let found = parse_path(REPORT, true).unwrap();
        assert_eq!(found.stages.len(), 2);
        let first = &found.stages[0];
        assert_eq!((first.instance.as_str(), first.cell.as_str(), first.input.as_str(), first.output.as_str()), ("u1", "nokit_inv", "A", "Y"));
        assert!(!first.input_rise && first.output_rise);
        assert!((first.slew - 0.122474).abs() < 1e-12 && (first.load - 0.0010901).abs() < 1e-12);
        assert!((found.stages[1].slew - 0.0232377).abs() < 1e-12);
        assert!((found.arrival - 0.0878608).abs() < 1e-12);
        assert!(parse_path(REPORT, false).is_err(), "the other edge");
        assert!(parse_path(&REPORT.replace("0.0466520", "0.04x6520"), true).is_err());
        assert!(parse_path(&REPORT.replace("(Path is unconstrained)", "(Path is wobbly)"), true).is_err());
        assert!(parse_path(&REPORT.replace("   0.0010901    0.0190403    0.0466520    0.0878608 ^ u2/X (nokit_buf)\n", ""), true).is_err());
        assert!(parse_path("No paths found.\n", true).is_err());
        assert!(parse_path(&REPORT.replace("data arrival time", "data arrival"), true).is_err());
    }

    #[test]
    fn figures_read_and_garbled_figures_fail() {
        let text = "path: derated rise early 0.77 late 0.84\npath: derated fall early 0.85 late 0.93\npath: pocv rise mean 0.8 sigma 0.01 late 0.83 quantile 3\npath: pocv fall mean 0.9 sigma 0.011 late 0.933 quantile 3\n";
        assert_eq!(parse_derated(text).unwrap()[&false], (0.85, 0.93));
        assert_eq!(parse_pocv(text).unwrap()[&true].sigma, 0.01);
        assert!(parse_derated(&text.replace("late 0.93", "late x")).is_err());
        assert!(parse_derated(&text.replace("path: derated fall early 0.85 late 0.93\n", "")).is_err());
        assert!(parse_pocv(&text.replace("sigma 0.011", "spread 0.011")).is_err());
        assert!(parse_pocv(&format!("{text}path: pocv rise mean 0.8 sigma 0.01 late 0.83 quantile 3\n")).is_err());
    }
}
