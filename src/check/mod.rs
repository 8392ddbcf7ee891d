// ---------------------------------------------------------------------------
// check/mod.rs : independent Monte Carlo check of the sigma tables
// ---------------------------------------------------------------------------

pub mod aocv;
pub mod between;
pub mod compose;
pub mod distance;
pub mod draws;
pub mod gate;
pub mod library;
pub mod path;
pub mod points;
pub mod reference;
pub mod regression;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use rayon::prelude::*;

use self::gate::{Budget, Figure, Measured};
use self::library::What;
use crate::bench::Setup;
use crate::kit::bins::{self, Usage};
use crate::kit::{self, Section};

// ---------------------------------------------------------------------------
// Models with local mismatch
// ---------------------------------------------------------------------------

/// The corner's mismatch section, as the specification names it (tt_mm for tt).
pub fn mismatch_section(context: &Setup) -> Result<Section> {
    kit::read_section(&context.paths.models, &context.spec.corner().mismatch_section)
}

/// Model text of a deck: the section's own `.param` lines, then the includes
/// that define the devices.
#[derive(Clone, Debug)]
pub struct Models {
    pub text: String,
    /// Every file the includes read, for the cache key.
    pub files: Vec<PathBuf>,
}

/// The device files are cut to the bins of `usages`, under the build folder.
pub fn models(build: &Path, section: &Section, usages: &[Usage]) -> Result<Models> {
    let includes = bins::prune(&kit::include_set(section, &bins::devices(usages))?, usages, build)?;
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

// ---------------------------------------------------------------------------
// The check
// ---------------------------------------------------------------------------

/// Inputs of one check run.
pub struct Inputs<'a> {
    pub context: &'a Setup,
    pub library_dir: &'a Path,
    pub sigma_dir: &'a Path,
    pub draws: &'a draws::Table,
    pub samples: usize,
    pub jobs: usize,
}

pub struct Checked {
    pub figures: Vec<Figure>,
    /// Arcs left out before any deck ran: cell, arc and reason.
    pub planned_misses: Vec<(String, String, String)>,
    pub worst: Option<usize>,
    pub budget: Result<Budget, String>,
    pub tail: f64,
    pub resamples: usize,
    pub cpu_seconds: Vec<(String, f64)>,
}

/// Figures a cell's arcs give: two edges, four points, delay and transition.
pub const FIGURES_AN_ARC: usize = 2 * 4 * 2;

/// Reference sigma of every figure of every cell against its written table.
pub fn run(inputs: &Inputs) -> Result<Checked> {
    let context = inputs.context;
    let section = mismatch_section(context)?;
    let time_unit_ps = context.shipped.time_unit_ns * 1e3;

    // plans first, so the family of figures is known before any interval
    let mut plans = Vec::new();
    let mut planned_misses = Vec::new();
    let mut family = 0;
    for entry in &context.cells {
        match reference::plan(context, entry, &section, inputs.draws, inputs.library_dir) {
            Ok(plan) => {
                family += FIGURES_AN_ARC * plan.cell.arcs.len();
                for (arc, reason) in &plan.misses {
                    planned_misses.push((entry.name.clone(), arc.clone(), reason.clone()));
                }
                plans.push(plan);
            }
            Err(error) => {
                family += FIGURES_AN_ARC;
                planned_misses.push((entry.name.clone(), "*".to_string(), format!("{error:#}")));
            }
        }
    }
    let tail = regression::tail(family)?;
    let resamples = regression::resamples_for(tail);

    let mut figures = Vec::new();
    let mut cpu_seconds = Vec::new();
    let mut plans_by_cell = BTreeMap::new();
    for plan in &plans {
        let before = context.runner.stats.lock().unwrap().cpu_seconds;
        let samples = reference::run_samples(context, plan, inputs.samples, inputs.jobs)?;
        cpu_seconds.push((plan.cell.name.clone(), context.runner.stats.lock().unwrap().cpu_seconds - before));
        let columns = reference::draws(&samples).and_then(|draws| regression::regressors(&draws, &plan.variables));
        let series = reference::series(plan, &samples, context.shipped.thresholds.slew_derate);
        let found: Vec<Figure> = series
            .par_iter()
            .enumerate()
            .map(|(k, series)| {
                let edge = &plan.edges[series.edge];
                let point = edge.points[series.point];
                let result = (|| -> Result<Measured> {
                    let values = series.values.as_ref().map_err(|e| anyhow::anyhow!("{e}"))?;
                    let (_, columns) = columns.as_ref().map_err(|e| anyhow::anyhow!("{e:#}"))?;
                    let seed = crate::deck::seed(context.spec.monte_carlo.check_seed, "bootstrap", &edge.label, &plan.cell.name, k);
                    let fit = regression::fit(values, columns)?;
                    let table = match series.what {
                        What::Delay => &edge.delay_sigma,
                        What::Transition => &edge.transition_sigma,
                    };
                    Ok(Measured {
                        reference: fit.sigma,
                        spread: regression::regression_spread(values, columns, seed)?,
                        plain: regression::plain_sigma(values)?,
                        interval: regression::plain_interval(values, tail, seed)?,
                        r_squared: fit.r_squared,
                        table: crate::char::interpolate(table, point.slew, point.load)? * time_unit_ps,
                    })
                })();
                Figure {
                    cell: plan.cell.name.clone(),
                    arc: edge.label.clone(),
                    rise: edge.output_rise,
                    what: series.what,
                    slew: point.slew,
                    load: point.load,
                    result: result.map_err(|e| format!("{e:#}")),
                }
            })
            .collect();
        figures.extend(found);
        plans_by_cell.insert(plan.cell.name.clone(), (plan.device_error, plan));
    }

    // error budget at the worst figure
    let worst = gate::worst(&figures);
    let budget = match worst {
        None => Err("no figure was measured".to_string()),
        Some(k) => {
            let figure = &figures[k];
            let (device_error, plan) = plans_by_cell[&figure.cell];
            budget(inputs, figure, device_error, plan).map_err(|e| format!("{e:#}"))
        }
    };
    Ok(Checked { figures, planned_misses, worst, budget, tail, resamples, cpu_seconds })
}

fn budget(inputs: &Inputs, figure: &Figure, device_error: f64, plan: &reference::CellPlan) -> Result<Budget> {
    let measured = figure.result.as_ref().map_err(|e| anyhow!("{e}"))?;
    let path = inputs.sigma_dir.join(format!("{}.tsv", figure.cell));
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let rows = library::parse_spreads(&text).with_context(|| format!("in {}", path.display()))?;
    let edge = plan
        .edges
        .iter()
        .find(|e| e.label == figure.arc && e.output_rise == figure.rise)
        .ok_or_else(|| anyhow!("no plan of {} {}", figure.arc, figure.edge()))?;
    let table = match figure.what {
        What::Delay => &edge.delay_sigma,
        What::Transition => &edge.transition_sigma,
    };
    let table_spread = library::corner_spread(&rows, table, &figure.arc, figure.edge(), figure.what, figure.slew, figure.load)?;
    let step_path = inputs.sigma_dir.join("step.txt");
    let step_text = std::fs::read_to_string(&step_path).with_context(|| format!("reading {}", step_path.display()))?;
    let step = library::parse_step(&step_text).with_context(|| format!("in {}", step_path.display()))?;
    Ok(Budget {
        table_spread,
        reference_spread: measured.spread,
        device_part: device_error * measured.reference,
        interpolation: gate::interpolation_bound(inputs.context.spec.sigma.refine_ps),
        step,
    })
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
