// ---------------------------------------------------------------------------
// aocv/mod.rs : chains of one cell and its depth derates
// ---------------------------------------------------------------------------

pub mod distance;
pub mod fit;
pub mod report;
pub mod ring;

use anyhow::{anyhow, ensure, Context, Result};
use rayon::prelude::*;

use self::fit::{edge_word, ChainFigure, Derate, DepthFit};
use crate::bench::Window;
use crate::chain::{self, Chain};
use crate::char::Job;
use crate::deck;
use crate::sigma::estimate::{self, Regressor};
use crate::sigma::{self, Mismatch};

/// Study name that enters the deck seeds.
pub const STUDY: &str = "aocv";

/// What the chains of one cell run.
#[derive(Clone, Debug)]
pub struct Plan {
    pub arc: usize,
    pub depths: Vec<usize>,
    /// Samples a chain, and the count taken where that leaves fewer than
    /// three a regressor.
    pub samples: usize,
    pub raised: usize,
    pub seed: u64,
    pub resamples: usize,
    /// The specification's distance index and spatial correlation.
    pub spatial: crate::spec::Aocv,
}

// ---------------------------------------------------------------------------
// Regressors
// ---------------------------------------------------------------------------

/// Indices into a chain's printed draws (stage by stage, each stage's
/// variables in the cell's order) of each regressor: one finger group's
/// variable summed over the stages whose input switches the same way.
/// `inputs` holds the edge at each stage's input, from the first counted stage.
pub fn chain_members(mismatch: &Mismatch, inputs: &[bool]) -> Vec<(String, Vec<usize>)> {
    let stage_members = mismatch.regressor_members();
    let count = mismatch.variables.len();
    let mut members: Vec<(String, Vec<usize>)> = Vec::new();
    for (k, &rise) in (1..).zip(inputs) {
        let input = edge_word(rise);
        for (name, indices) in &stage_members {
            let key = format!("{name} {input} input");
            let position = match members.iter().position(|(existing, _)| *existing == key) {
                Some(position) => position,
                None => {
                    members.push((key, Vec::new()));
                    members.len() - 1
                }
            };
            members[position].1.extend(indices.iter().map(|j| (k - 1) * count + j));
        }
    }
    members
}

/// The edge at each counted stage's input.
pub fn stage_inputs(job: &Job, chain: &Chain) -> Result<Vec<bool>> {
    (0..chain.depth).map(|k| chain.edge_after(job, k)).collect()
}

/// Samples every chain of the cell takes: the plan's, or the raised count
/// where the chain with most regressors would have fewer than three each.
pub fn samples_for(plan: &Plan, regressors: usize) -> Result<usize> {
    let needed = estimate::SAMPLES_PER_REGRESSOR * regressors;
    if plan.samples >= needed {
        return Ok(plan.samples);
    }
    ensure!(plan.raised >= needed, "{regressors} regressors need {needed} samples, more than the raised {}", plan.raised);
    Ok(plan.raised)
}

/// Standardised regressors of one chain from every sample's printed draws.
pub fn regressors(mismatch: &Mismatch, members: &[(String, Vec<usize>)], draws: &[Vec<f64>]) -> Result<Vec<Regressor>> {
    let count = mismatch.variables.len();
    let width = draws.first().map(Vec::len).ok_or_else(|| anyhow!("no samples"))?;
    ensure!(width % count == 0 && width > 0, "{width} printed draws a sample for {count} variables a stage");
    let mut standardised = Vec::with_capacity(width);
    for index in 0..width {
        let variable = &mismatch.variables[index % count];
        let key = variable.geometry_key();
        let device = mismatch.sigmas.get(&key).ok_or_else(|| anyhow!("no device sigma for {key}"))?;
        let printed = draws
            .iter()
            .enumerate()
            .map(|(s, row)| row.get(index).copied().ok_or_else(|| anyhow!("sample {s} has {} draws, {width} expected", row.len())))
            .collect::<Result<Vec<f64>>>()?;
        let stage = index / count + 1;
        sigma::moves(sigma::SWITCHES, &printed, device.nominal).with_context(|| format!("stage {stage} {} {}", variable.device, variable.name))?;
        standardised.push(estimate::standardise(&printed, device.nominal, device.sigma)?);
    }
    members
        .iter()
        .map(|(name, indices)| {
            let columns: Vec<Vec<f64>> = indices.iter().map(|&k| standardised[k].clone()).collect();
            estimate::regressor(name, &columns)
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Every chain of one cell, its figures, fits and derates.
#[derive(Clone, Debug)]
pub struct CellChains {
    pub cell: String,
    pub arc: String,
    pub slew: f64,
    pub samples: usize,
    /// Nominal path delay of each chain, ps, with its launching edge and step.
    pub nominal: Vec<(usize, bool, f64, f64)>,
    pub chains: Vec<ChainFigure>,
    pub fits: Vec<DepthFit>,
    pub derates: Vec<Derate>,
    /// Process terms the cell's devices read, the process-only chains and their fits.
    pub terms: Vec<String>,
    pub process: Vec<ChainFigure>,
    pub process_fits: Vec<distance::ProcessFit>,
    pub distance_derates: Vec<distance::DistanceDerate>,
    pub cpu_seconds: f64,
}

fn group(chain: &Chain) -> String {
    format!("depth{}/{}", chain.depth, edge_word(chain.launch_rise))
}

/// One sample of one depth: the delay of each launching edge in ps, and
/// every printed draw, which both edges share.
fn sample(job: &Job, mismatch: &Mismatch, plan: &Plan, runs: &[(&Chain, &Window)], sample: usize) -> Result<(Vec<f64>, Vec<f64>)> {
    let (chain, _) = runs[0];
    let (prints, printed) = chain::draw_prints(&mismatch.variables, "xdut", chain.depth)?;
    let frame = chain::Frame {
        sample,
        seed: deck::seed(plan.seed, STUDY, &format!("depth{}", chain.depth), &job.cell.name, sample),
        switches: sigma::SWITCHES,
        die: None,
        models: None,
        parameters: String::new(),
        prints,
        printed: printed.clone(),
        between: Vec::new(),
    };
    let (measures, outcome) = chain::run_edges(job, runs, &frame)?;
    let draws = printed.iter().map(|name| outcome.get(name)).collect::<Result<Vec<f64>>>().with_context(|| format!("{} sample {sample} draws", chain.label(job)))?;
    Ok((measures.iter().map(|m| m.delay * 1e12).collect(), draws))
}

/// Runs both launching edges of every depth under local variation and under
/// process variation alone, fits them and derives the derates.
pub fn run(job: &Job, mismatch: &Mismatch, plan: &Plan, build: &std::path::Path) -> Result<CellChains> {
    let cpu_before = job.runner.stats.lock().unwrap().cpu_seconds;
    let slew = chain::middle_slew(job, plan.arc)?;
    let mut chains = Vec::new();
    for &depth in &plan.depths {
        for launch_rise in [true, false] {
            chains.push(Chain { arc: plan.arc, side: 0, depth, launch_rise, slew });
        }
    }

    // regressors decide the sample count before any sample runs
    let members = chains.iter().map(|c| Ok(chain_members(mismatch, &stage_inputs(job, c)?))).collect::<Result<Vec<_>>>()?;
    let most = members.iter().map(Vec::len).max().unwrap_or(0);
    let samples = samples_for(plan, most)?;

    let nominal = chains
        .par_iter()
        .map(|c| chain::nominal(job, c).with_context(|| c.label(job)))
        .collect::<Result<Vec<_>>>()?;

    // samples, both edges of a depth in one deck, every failure named
    let depths: Vec<Vec<usize>> = plan.depths.iter().map(|&d| (0..chains.len()).filter(|&c| chains[c].depth == d).collect()).collect();
    let work: Vec<(usize, usize)> = (0..depths.len()).flat_map(|d| (0..samples).map(move |s| (d, s))).collect();
    let found = chain::every_sample(&work, |d, s| {
        let runs: Vec<(&Chain, &Window)> = depths[d].iter().map(|&c| (&chains[c], &nominal[c].1)).collect();
        sample(job, mismatch, plan, &runs, s)
    })?;
    let mut runs: Vec<((usize, usize), (f64, Vec<f64>))> = Vec::new();
    for ((d, s), (delays, draws)) in found {
        for (k, &c) in depths[d].iter().enumerate() {
            runs.push(((c, s), (delays[k], draws.clone())));
        }
    }

    // figures
    let mut figures = Vec::new();
    for (c, chain) in chains.iter().enumerate() {
        let mut own: Vec<&((usize, usize), (f64, Vec<f64>))> = runs.iter().filter(|((k, _), _)| *k == c).collect();
        own.sort_by_key(|((_, s), _)| *s);
        let values: Vec<f64> = own.iter().map(|(_, (delay, _))| *delay).collect();
        let draws: Vec<Vec<f64>> = own.iter().map(|(_, (_, draws))| draws.clone()).collect();
        figures.push(figure(job, mismatch, plan, chain, &members[c], &values, &draws).with_context(|| chain.label(job))?);
    }

    let fits = [true, false].iter().map(|&rise| fit::depth_fit(&figures, rise)).collect::<Result<Vec<_>>>()?;
    let derates = fit::derates(&fits, &fit::TABLE_DEPTHS)?;

    // process alone, for the distance term
    let terms = distance::terms(job, build)?;
    let process = distance::run(job, plan, &terms, slew)?;
    let process_fits = [true, false].iter().map(|&rise| distance::process_fit(&process, rise)).collect::<Result<Vec<_>>>()?;
    let spatial = &plan.spatial;
    let distance_derates = distance::derates(&fits, &process_fits, &fit::TABLE_DEPTHS, &spatial.distances_um, &|d| spatial.correlation(d))?;
    let arc = &job.cell.arcs[plan.arc];
    Ok(CellChains {
        cell: job.cell.name.clone(),
        arc: format!("{}->{}", arc.input, arc.output),
        slew,
        samples,
        nominal: chains.iter().zip(&nominal).map(|(c, (m, w))| (c.depth, c.launch_rise, m.delay * 1e12, w.step)).collect(),
        chains: figures,
        fits,
        derates,
        terms: terms.names,
        process,
        process_fits,
        distance_derates,
        cpu_seconds: job.runner.stats.lock().unwrap().cpu_seconds - cpu_before,
    })
}

/// One chain's mean and regression sigma over its samples.
pub fn figure(
    job: &Job,
    mismatch: &Mismatch,
    plan: &Plan,
    chain: &Chain,
    members: &[(String, Vec<usize>)],
    values: &[f64],
    draws: &[Vec<f64>],
) -> Result<ChainFigure> {
    ensure!(values.len() == draws.len() && !values.is_empty(), "{} delays for {} draw rows", values.len(), draws.len());
    let regressors = regressors(mismatch, members, draws)?;
    let settings = estimate::Settings {
        resamples: plan.resamples,
        seed: deck::seed(plan.seed, "aocv-bootstrap", &group(chain), &job.cell.name, 0),
    };
    let found = estimate::estimate(values, &regressors, &settings)?;
    Ok(ChainFigure {
        depth: chain.depth,
        launch_rise: chain.launch_rise,
        samples: values.len(),
        regressors: members.len(),
        mean: values.iter().sum::<f64>() / values.len() as f64,
        sigma: found.sigma,
        spread: found.delta_spread,
        plain: found.plain,
        plain_spread: found.plain_bootstrap_spread,
        r_squared: found.r_squared,
    })
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::kit::mismatch::{DeviceSigma, Variable};

    fn variable(device: &str, model: &str) -> Variable {
        Variable { device: device.into(), model: model.into(), w: 0.42, l: 0.15, name: "delvto".into(), vector: format!("@m.xdut.m{device}[delvto]") }
    }

    /// One PMOS and two NMOS fingers, with device sigmas 0.01 and 0.05.
    fn mismatch() -> Mismatch {
        let variables = vec![variable("X0", "nokit_pfet"), variable("X1", "nokit_nfet"), variable("X2", "nokit_nfet")];
        let mut sigmas = BTreeMap::new();
        sigmas.insert(variables[0].geometry_key(), DeviceSigma { nominal: 0.0, sigma: 0.01 });
        sigmas.insert(variables[1].geometry_key(), DeviceSigma { nominal: 0.0, sigma: 0.05 });
        Mismatch { variables, sigmas, groups: vec![vec!["X0".into()], vec!["X1".into(), "X2".into()]] }
    }

    #[test]
    fn inverting_chain_sums_groups_by_input_edge() {
        // four stages of an inverting cell: rise, fall, rise, fall at the inputs
        let members = chain_members(&mismatch(), &[true, false, true, false]);
        let names: Vec<&str> = members.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["X0:delvto rise input", "X1+X2:delvto rise input", "X0:delvto fall input", "X1+X2:delvto fall input"]);
        // stage k's variable j prints at 3 (k - 1) + j
        assert_eq!(members[0].1, [0, 6]);
        assert_eq!(members[1].1, [1, 2, 7, 8]);
        assert_eq!(members[2].1, [3, 9]);
        assert_eq!(members[3].1, [4, 5, 10, 11]);
        // a buffer's stages all switch one way
        assert_eq!(chain_members(&mismatch(), &[true; 4]).len(), 2);
    }

    #[test]
    fn samples_raised_just_past_three_a_regressor() {
        let spatial = crate::spec::parse_spec(&std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/limits.toml")).unwrap()).unwrap().aocv;
        let plan = Plan { arc: 0, depths: vec![1, 2, 4, 8], samples: 50, raised: 200, seed: 1, resamples: 20, spatial };
        assert_eq!(samples_for(&plan, 16).unwrap(), 50);
        assert_eq!(samples_for(&plan, 17).unwrap(), 200);
        assert_eq!(samples_for(&plan, 66).unwrap(), 200);
        assert!(samples_for(&plan, 67).is_err());
    }

    #[test]
    fn regressors_standardise_and_sum() {
        let found = mismatch();
        let members = chain_members(&found, &[true, false]);
        // two samples, two stages of three draws
        let draws = vec![vec![0.01, 0.05, 0.10, 0.02, 0.0, 0.05], vec![-0.01, -0.05, 0.0, 0.0, 0.05, 0.05]];
        let regressors = regressors(&found, &members, &draws).unwrap();
        assert_eq!(regressors[0].sum, [1.0, -1.0]);
        assert_eq!(regressors[1].sum, [3.0, -1.0]);
        assert_eq!(regressors[1].devices, 2);
        assert_eq!(regressors[2].sum, [2.0, 0.0]);
        assert_eq!(regressors[3].sum, [1.0, 2.0]);

        // a short row, a missing device sigma, and draws that never move
        let short = vec![draws[0].clone(), draws[1][..5].to_vec()];
        assert!(super::regressors(&found, &members, &short).is_err());
        let mut unknown = mismatch();
        unknown.sigmas.clear();
        assert!(super::regressors(&unknown, &members, &draws).is_err());
        assert!(super::regressors(&found, &members, &[vec![0.0; 6], vec![0.0; 6]]).is_err());
    }

    #[test]
    fn one_failed_sample_fails_the_chain() {
        let work: Vec<(usize, usize)> = (0..2).flat_map(|c| (0..5).map(move |s| (c, s))).collect();
        let all = chain::every_sample(&work, |c, s| Ok(c * 10 + s)).unwrap();
        assert_eq!(all.len(), 10);
        let error = chain::every_sample(&work, |c, s| if (c, s) == (1, 3) { anyhow::bail!("meas d failed") } else { Ok(s) }).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("1 of 10") && text.contains("chain 1 sample 3") && text.contains("meas d failed"), "{text}");
    }
}
