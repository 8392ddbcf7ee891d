// ---------------------------------------------------------------------------
// aocv/distance.rs : process-only chains and derates by distance
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, ensure, Context, Result};
use rayon::prelude::*;

use super::fit::{self, edge_word, ChainFigure, DepthFit, Line, SIGMAS};
use super::Plan;
use crate::bench::{Switches, Window};
use crate::chain::{self, Chain};
use crate::char::Job;
use crate::deck;
use crate::kit::process::{self, TermSigma};
use crate::sigma::estimate;

/// Study name that enters the deck seeds.
pub const STUDY: &str = "aocv-process";
/// Process on, one die a deck through the drawn-once copy, mismatch off.
pub const PROCESS: Switches = Switches { process: 1, mismatch: 0 };

// ---------------------------------------------------------------------------
// Process terms
// ---------------------------------------------------------------------------

/// The process terms a cell's devices read and that move, with their sigmas.
#[derive(Clone, Debug, PartialEq)]
pub struct Terms {
    pub names: Vec<String>,
    pub sigmas: Vec<TermSigma>,
}

/// The kit's process terms that the bench's devices read, each with the
/// sigma of its whole expression. Terms that no draw moves are left out.
pub fn terms(job: &Job, build: &std::path::Path) -> Result<Terms> {
    let bench = job.bench;
    let kit_file = process::fet_parameters(&bench.models)?;
    let kit_text = std::fs::read_to_string(&kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
    let all = process::terms(&kit_text).with_context(|| kit_file.display().to_string())?;
    let devices: BTreeSet<String> = crate::kit::parse_subckt(&bench.netlist, &bench.cell)?.models();
    let read = process::referenced_terms(&all, &bench.files, &devices)?;
    ensure!(!read.is_empty(), "{}: the devices read no process term", job.cell.name);
    let sigmas = process::term_sigmas(&kit_file, &bench.params, &read, job.runner, build)?;
    let mut names = Vec::new();
    let mut found = Vec::new();
    for name in read {
        let sigma = sigmas[&name];
        if sigma.sigma > 0.0 {
            names.push(name);
            found.push(sigma);
        }
    }
    ensure!(!names.is_empty(), "{}: no process term that the devices read moves with its draw", job.cell.name);
    Ok(Terms { names, sigmas: found })
}

// ---------------------------------------------------------------------------
// Process-only chains
// ---------------------------------------------------------------------------

/// One sample of one depth: each launching edge's delay in ps, and the
/// printed process terms.
fn sample(job: &Job, terms: &Terms, plan: &Plan, runs: &[(&Chain, &Window)], sample: usize) -> Result<(Vec<f64>, Vec<f64>)> {
    let (chain, _) = runs[0];
    let (parameters, prints, printed) = chain::parameter_prints(&terms.names);
    let frame = chain::Frame {
        sample,
        seed: deck::seed(plan.seed, STUDY, &format!("depth{}", chain.depth), &job.cell.name, sample),
        switches: PROCESS,
        die: None,
        models: None,
        parameters,
        prints,
        printed: printed.clone(),
        between: Vec::new(),
    };
    let (measures, outcome) = chain::run_edges(job, runs, &frame)?;
    let values = printed.iter().map(|name| outcome.get(name)).collect::<Result<Vec<f64>>>().with_context(|| format!("{} sample {sample} process terms", chain.label(job)))?;
    Ok((measures.iter().map(|m| m.delay * 1e12).collect(), values))
}

/// Regression sigma of one chain's delays on its standardised process terms.
pub fn figure(terms: &Terms, chain: &Chain, values: &[f64], printed: &[Vec<f64>], settings: &estimate::Settings) -> Result<ChainFigure> {
    ensure!(values.len() == printed.len() && !values.is_empty(), "{} delays for {} rows of process terms", values.len(), printed.len());
    let mut regressors = Vec::new();
    for (k, name) in terms.names.iter().enumerate() {
        let column = printed
            .iter()
            .enumerate()
            .map(|(s, row)| row.get(k).copied().ok_or_else(|| anyhow!("sample {s} printed {} terms of {}", row.len(), terms.names.len())))
            .collect::<Result<Vec<f64>>>()?;
        let sigma = terms.sigmas[k];
        ensure!(column.iter().any(|&v| v != sigma.nominal), "process term {name} never moved from {:e} with the process switch on", sigma.nominal);
        regressors.push(estimate::regressor(name, &[estimate::standardise(&column, sigma.nominal, sigma.sigma)?])?);
    }
    let found = estimate::estimate(values, &regressors, settings)?;
    Ok(ChainFigure {
        depth: chain.depth,
        launch_rise: chain.launch_rise,
        samples: values.len(),
        regressors: found.kept.len(),
        mean: values.iter().sum::<f64>() / values.len() as f64,
        sigma: found.sigma,
        spread: found.delta_spread,
        plain: found.plain,
        plain_spread: found.plain_bootstrap_spread,
        r_squared: found.r_squared,
    })
}

/// Both launching edges of every fit depth with the process switch on, one
/// die a deck, mismatch off: each chain's process sigma g_N.
pub fn run(job: &Job, plan: &Plan, terms: &Terms, slew: f64) -> Result<Vec<ChainFigure>> {
    let mut chains = Vec::new();
    for &depth in &plan.depths {
        for launch_rise in [true, false] {
            chains.push(Chain { arc: plan.arc, side: 0, depth, launch_rise, slew });
        }
    }
    let windows = chains
        .par_iter()
        .map(|c| chain::nominal(job, c).map(|(_, w)| w).with_context(|| c.label(job)))
        .collect::<Result<Vec<_>>>()?;

    // both edges of a depth in one deck
    let depths: Vec<Vec<usize>> = plan.depths.iter().map(|&d| (0..chains.len()).filter(|&c| chains[c].depth == d).collect()).collect();
    let work: Vec<(usize, usize)> = (0..depths.len()).flat_map(|d| (0..plan.samples).map(move |s| (d, s))).collect();
    let found = chain::every_sample(&work, |d, s| {
        let runs: Vec<(&Chain, &Window)> = depths[d].iter().map(|&c| (&chains[c], &windows[c])).collect();
        sample(job, terms, plan, &runs, s)
    })?;

    let mut by_chain: BTreeMap<usize, Vec<(usize, f64, Vec<f64>)>> = BTreeMap::new();
    for ((d, s), (delays, printed)) in found {
        for (k, &c) in depths[d].iter().enumerate() {
            by_chain.entry(c).or_default().push((s, delays[k], printed.clone()));
        }
    }
    let mut figures = Vec::new();
    for (c, chain) in chains.iter().enumerate() {
        let mut rows = by_chain.remove(&c).ok_or_else(|| anyhow!("{} has no samples", chain.label(job)))?;
        rows.sort_by_key(|(s, _, _)| *s);
        let values: Vec<f64> = rows.iter().map(|(_, v, _)| *v).collect();
        let printed: Vec<Vec<f64>> = rows.into_iter().map(|(_, _, p)| p).collect();
        let settings = estimate::Settings {
            resamples: plan.resamples,
            seed: deck::seed(plan.seed, "aocv-process-bootstrap", &format!("depth{}/{}", chain.depth, edge_word(chain.launch_rise)), &job.cell.name, 0),
        };
        figures.push(figure(terms, chain, &values, &printed, &settings).with_context(|| format!("{} process", chain.label(job)))?);
    }
    Ok(figures)
}

// ---------------------------------------------------------------------------
// Process sigma against depth
// ---------------------------------------------------------------------------

/// g_N = g0 + N g1 of one launching edge, ps.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ProcessFit {
    pub launch_rise: bool,
    pub line: Line,
    /// Reduced chi-square of the line, by which its variances were scaled where above 1.
    pub scale: f64,
}

/// One die moves every stage alike, so the process sigma is fitted as a
/// straight line in depth, weighted by each chain's spread. The fit's
/// variances are scaled by its reduced chi-square where that exceeds 1, so
/// a line that misses its points carries its miss in its spread.
pub fn process_fit(figures: &[ChainFigure], launch_rise: bool) -> Result<ProcessFit> {
    let own: Vec<&ChainFigure> = figures.iter().filter(|c| c.launch_rise == launch_rise).collect();
    for chain in &own {
        ensure!(chain.sigma > 0.0 && chain.spread > 0.0, "depth {}: process sigma {} ps with spread {} ps gives no weight", chain.depth, chain.sigma, chain.spread);
    }
    let depths: Vec<f64> = own.iter().map(|c| c.depth as f64).collect();
    let sigmas: Vec<f64> = own.iter().map(|c| c.sigma).collect();
    let variances: Vec<f64> = own.iter().map(|c| c.spread * c.spread).collect();
    let mut line = fit::weighted_line(&depths, &sigmas, &variances).map_err(|e| e.context(format!("{} launch process sigma", edge_word(launch_rise))))?;
    let freedom = own.len().saturating_sub(2);
    let scale = if freedom > 0 { (line.chi_square / freedom as f64).max(1.0) } else { 1.0 };
    line.intercept_variance *= scale;
    line.slope_variance *= scale;
    line.covariance *= scale;
    Ok(ProcessFit { launch_rise, line, scale })
}

// ---------------------------------------------------------------------------
// Derates by depth and distance
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DistanceDerate {
    pub depth: usize,
    pub distance: f64,
    pub late: f64,
    pub early: f64,
    pub spread: f64,
    pub launch_rise: bool,
}

/// 3 sqrt(var_N + 2 (1 - rho) g_N²) / mean_N of one edge, with its spread
/// from the three fits. A local variance or process sigma below zero gives
/// NaN, never a clamp.
pub fn ratio(local: &DepthFit, process: &ProcessFit, depth: usize, correlation: f64) -> (f64, f64) {
    let n = depth as f64;
    let (mean, mean_error) = local.mean.at(n);
    let (variance, variance_error) = local.variance.at(n);
    let (g, g_error) = process.line.at(n);
    if !(variance > 0.0 && mean > 0.0 && g >= 0.0) {
        return (f64::NAN, f64::NAN);
    }
    let share = 2.0 * (1.0 - correlation);
    let total = variance + share * g * g;
    let total_error = (variance_error.powi(2) + (share * 2.0 * g * g_error).powi(2)).sqrt();
    let ratio = SIGMAS * total.sqrt() / mean;
    let relative = ((total_error / (2.0 * total)).powi(2) + (mean_error / mean).powi(2)).sqrt();
    (ratio, ratio * relative)
}

/// Late and early derates at every depth and distance, each from the
/// launching edge with the larger ratio there.
pub fn derates(local: &[DepthFit], process: &[ProcessFit], depths: &[usize], distances: &[f64], correlation: &dyn Fn(f64) -> f64) -> Result<Vec<DistanceDerate>> {
    ensure!(!local.is_empty() && local.len() == process.len(), "{} local fits and {} process fits", local.len(), process.len());
    let mut found = Vec::new();
    for &depth in depths {
        for &distance in distances {
            let rho = correlation(distance);
            let mut ratios = Vec::new();
            for fit in local {
                let own = process.iter().find(|p| p.launch_rise == fit.launch_rise).ok_or_else(|| anyhow!("no process fit of the {} launch", edge_word(fit.launch_rise)))?;
                let (value, spread) = ratio(fit, own, depth, rho);
                ratios.push((value, spread, fit.launch_rise));
            }
            let chosen = fit::larger_ratio(&ratios);
            found.push(DistanceDerate { depth, distance, late: 1.0 + chosen.0, early: 1.0 - chosen.0, spread: chosen.1, launch_rise: chosen.2 });
        }
    }
    Ok(found)
}

/// Early and late derates, one row a depth and one column a distance.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub depths: Vec<f64>,
    pub distances: Vec<f64>,
    pub early: Vec<Vec<f64>>,
    pub late: Vec<Vec<f64>>,
}

/// The table the writer takes.
pub fn table(derates: &[DistanceDerate], depths: &[usize], distances: &[f64]) -> Result<Table> {
    let mut early = Vec::new();
    let mut late = Vec::new();
    for &depth in depths {
        let mut early_row = Vec::new();
        let mut late_row = Vec::new();
        for &distance in distances {
            let found = derates
                .iter()
                .find(|d| d.depth == depth && d.distance == distance)
                .ok_or_else(|| anyhow!("no derate at depth {depth} distance {distance}"))?;
            early_row.push(found.early);
            late_row.push(found.late);
        }
        early.push(early_row);
        late.push(late_row);
    }
    Ok(Table {
        depths: depths.iter().map(|&d| d as f64).collect(),
        distances: distances.to_vec(),
        early,
        late,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::aocv::fit::depth_fit;

    fn chain(depth: usize, launch_rise: bool, mean: f64, sigma: f64) -> ChainFigure {
        ChainFigure { depth, launch_rise, samples: 50, regressors: 2, mean, sigma, spread: 0.02 * sigma, plain: sigma, plain_spread: 0.1 * sigma, r_squared: 0.999 }
    }

    /// Local sigma 1.2 sqrt(N) on a mean of 30 N, process sigma 0.5 N.
    fn fits(launch_rise: bool, local_scale: f64, process_scale: f64) -> (DepthFit, ProcessFit) {
        let local: Vec<ChainFigure> = [1, 2, 4, 8].iter().map(|&n| chain(n, launch_rise, 30.0 * n as f64, local_scale * (n as f64).sqrt())).collect();
        let process: Vec<ChainFigure> = [1, 2, 4, 8].iter().map(|&n| chain(n, launch_rise, 30.0 * n as f64, process_scale * n as f64)).collect();
        (depth_fit(&local, launch_rise).unwrap(), process_fit(&process, launch_rise).unwrap())
    }

    #[test]
    fn process_line_recovered() {
        let (_, process) = fits(true, 1.2, 0.5);
        assert!((process.line.slope - 0.5).abs() < 1e-12 && process.line.intercept.abs() < 1e-12, "{process:?}");
        assert_eq!(process.scale, 1.0);
    }

    #[test]
    fn derate_against_a_hand_calculation() {
        // depth 4 at 1000 um with rho 0.75: 3 sqrt(1.44 * 4 + 0.5 * (0.5 * 4)^2) / 120
        let (local, process) = fits(true, 1.2, 0.5);
        let found = derates(&[local], &[process], &[4], &[0.0, 1000.0], &|d| 1.0 - 0.5 * d / 2000.0).unwrap();
        assert!((found[0].late - (1.0 + 3.0 * 5.76f64.sqrt() / 120.0)).abs() < 1e-12, "{found:?}");
        let expected = 3.0 * (5.76f64 + 0.5 * 4.0).sqrt() / 120.0;
        assert!((found[1].late - 1.0 - expected).abs() < 1e-12, "{found:?}");
        assert!((1.0 - found[1].early - expected).abs() < 1e-12);
    }

    #[test]
    fn larger_ratio_edge_either_order() {
        for (rise, fall) in [((1.2, 0.3), (1.0, 0.9)), ((1.0, 0.9), (1.2, 0.3))] {
            let (rise_local, rise_process) = fits(true, rise.0, rise.1);
            let (fall_local, fall_process) = fits(false, fall.0, fall.1);
            let found = derates(&[rise_local, fall_local], &[rise_process, fall_process], &[8], &[0.0, 2000.0], &|d| 1.0 - 0.5 * d / 2000.0).unwrap();
            // at distance 0 the larger local sigma wins, far away the larger process sigma
            assert_eq!(found[0].launch_rise, rise.0 > fall.0, "{found:?}");
            assert_eq!(found[1].launch_rise, rise.1 > fall.1, "{found:?}");
        }
    }

    #[test]
    fn negative_process_sigma_is_not_finite() {
        let (local, mut process) = fits(true, 1.2, 0.5);
        process.line.intercept = -3.0;
        let found = derates(&[local], &[process], &[1, 8], &[0.0], &|_| 1.0).unwrap();
        assert!(!found[0].late.is_finite() && found[1].late.is_finite());
    }

    #[test]
    fn missed_line_widens_its_spread() {
        let mut figures: Vec<ChainFigure> = [1, 2, 4, 8].iter().map(|&n| chain(n, true, 30.0 * n as f64, 0.5 * n as f64)).collect();
        figures[2].sigma += 0.2;
        let found = process_fit(&figures, true).unwrap();
        assert!(found.scale > 1.0);
        let exact = process_fit(&[1, 2, 4, 8].map(|n| chain(n, true, 30.0 * n as f64, 0.5 * n as f64)), true).unwrap();
        assert!(found.line.at(6.0).1 > exact.line.at(6.0).1);
    }

    #[test]
    fn table_by_depth_and_distance() {
        let (local, process) = fits(true, 1.2, 0.5);
        let found = derates(&[local], &[process], &[1, 2], &[0.0, 500.0, 2000.0], &|d| 1.0 - 0.5 * d / 2000.0).unwrap();
        let table = table(&found, &[1, 2], &[0.0, 500.0, 2000.0]).unwrap();
        assert_eq!(table.late.len(), 2);
        assert_eq!(table.late[1].len(), 3);
        assert_eq!(table.late[1][2], found[5].late);
        assert!(super::table(&found, &[1, 3], &[0.0]).is_err());
    }
}
