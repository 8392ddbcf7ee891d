// ---------------------------------------------------------------------------
// sigma/mod.rs : Monte Carlo sample decks and POCV sigma tables
// ---------------------------------------------------------------------------

pub mod estimate;
pub mod grid;
pub mod noise;
pub mod report;

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::ops::Range;
use std::path::PathBuf;
use std::sync::Mutex;

use anyhow::{anyhow, bail, Context, Result};
use rayon::prelude::*;

use crate::bench::{self, ramp_length, sample_step, Framing, Frame, Switches, Window, WINDOW_SHARE};
use crate::char::{self, ArcTables, CellResult, Job, Measure, Miss, Point};
use crate::kit::mismatch::{DeviceSigma, Variable};
use estimate::{Estimate, Regressor};
pub use grid::{arc_index, arc_label, characterise, CellSigma, Refinement, CENTRE_SIGMA_PS, REFINE_ROUNDS, TSV_HEADER};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// Monte Carlo switches of the sample decks: local mismatch only.
pub const SWITCHES: Switches = Switches { process: 0, mismatch: 1 };

/// Share of a point's sample step that the Monte Carlo step test's reference
/// step never exceeds.
pub const REFERENCE_SHARE: f64 = 0.25;
/// Pairs-bootstrap resamples of each figure.
pub const RESAMPLES: usize = 200;

#[derive(Clone, Debug)]
pub struct Settings {
    pub table_samples: usize,
    pub raised_samples: usize,
    pub raise_spread_ps: f64,
    pub refine_ps: f64,
    pub seed: u64,
    pub step: StepRule,
}

/// Largest step of a point's transient.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum StepRule {
    /// The sample step of the sigma tables.
    Sample,
    /// The Monte Carlo step test's reference.
    Reference,
}

/// The reference step: the nominal table's, but at most a quarter of the sample
/// step. Where both 20-80% times are slow the table's step is the coarser one
/// (34 ps against 20 ps at slew 1.5 ns into the latch's largest load), and a
/// reference must be finer than the step it holds.
pub fn reference_step(input_2080: f64, output_2080: f64) -> f64 {
    (char::STEP_FRACTION * input_2080.min(output_2080)).min(REFERENCE_SHARE * sample_step(input_2080, output_2080))
}

impl Settings {
    pub fn from_spec(spec: &crate::spec::Spec) -> Settings {
        Settings {
            table_samples: spec.monte_carlo.table_samples,
            raised_samples: spec.monte_carlo.raised_samples,
            raise_spread_ps: spec.monte_carlo.raise_spread_ps,
            refine_ps: spec.sigma.refine_ps,
            seed: spec.monte_carlo.table_seed,
            step: StepRule::Sample,
        }
    }
}

/// Printed variables of one cell, their device sigmas and finger groups.
pub struct Mismatch {
    pub variables: Vec<Variable>,
    pub sigmas: BTreeMap<String, DeviceSigma>,
    pub groups: Vec<Vec<String>>,
}

impl Mismatch {
    /// Regressors: one per finger group and variable name.
    pub fn regressor_count(&self) -> usize {
        self.regressor_members().len()
    }

    /// Indices into `variables` of each regressor, with its name.
    pub fn regressor_members(&self) -> Vec<(String, Vec<usize>)> {
        let mut regressors = Vec::new();
        for group in &self.groups {
            let mut names: Vec<&str> = Vec::new();
            for variable in self.variables.iter().filter(|v| group.contains(&v.device)) {
                if !names.contains(&variable.name.as_str()) {
                    names.push(&variable.name);
                }
            }
            for name in names {
                let members: Vec<usize> =
                    (0..self.variables.len()).filter(|&k| group.contains(&self.variables[k].device) && self.variables[k].name == name).collect();
                regressors.push((format!("{}:{name}", group.join("+")), members));
            }
        }
        regressors
    }
}

// ---------------------------------------------------------------------------
// Sample store
// ---------------------------------------------------------------------------

/// One sample's deck: its text, printed names, model files, and each point's window and edge.
pub struct SampleDeck {
    pub text: String,
    pub names: Vec<String>,
    pub files: Vec<PathBuf>,
    pub windows: Vec<Window>,
    pub edges: Vec<f64>,
}

/// Runs sample decks and keeps each point's measure and each sample's draws.
pub struct Sampler<'a> {
    pub job: &'a Job<'a>,
    pub nominal: &'a CellResult,
    pub mismatch: &'a Mismatch,
    pub settings: &'a Settings,
    pub switches: Switches,
    /// Study and group that enter each deck's seed with the cell and sample.
    study: String,
    group: String,
    /// A frozen die file a sample, in place of the process draw.
    dies: Option<Vec<PathBuf>>,
    measures: Mutex<BTreeMap<(String, usize), Result<Measure, String>>>,
    draws: Mutex<BTreeMap<usize, Vec<f64>>>,
    cpu_seconds: Mutex<f64>,
}

/// Name of variable `k` in a sample deck.
fn draw_name(k: usize) -> String {
    format!("m{k}")
}

impl<'a> Sampler<'a> {
    pub fn new(job: &'a Job<'a>, nominal: &'a CellResult, mismatch: &'a Mismatch, settings: &'a Settings, switches: Switches) -> Sampler<'a> {
        Sampler {
            job,
            nominal,
            mismatch,
            settings,
            switches,
            study: "sigma".to_string(),
            group: "-".to_string(),
            dies: None,
            measures: Mutex::new(BTreeMap::new()),
            draws: Mutex::new(BTreeMap::new()),
            cpu_seconds: Mutex::new(0.0),
        }
    }

    /// The same sampler with its seeds drawn for another study and group.
    pub fn in_study(mut self, study: &str, group: &str) -> Sampler<'a> {
        self.study = study.to_string();
        self.group = group.to_string();
        self
    }

    /// The same sampler with sample k run on the frozen die file `files[k]`.
    pub fn with_dies(mut self, files: Vec<PathBuf>) -> Sampler<'a> {
        self.dies = Some(files);
        self
    }

    fn nominal_tables(&self, point: &Point) -> Result<&ArcTables> {
        let arc = &self.job.cell.arcs[point.arc];
        self.nominal
            .arcs
            .iter()
            .find(|t| t.arc.input == arc.input && t.arc.output == arc.output && t.arc.timing_type == arc.timing_type)
            .ok_or_else(|| anyhow!("{}: no nominal tables for {} -> {}", self.job.cell.name, arc.input, arc.output))
    }

    /// Step and stop of a point from the nominal delay and transition there.
    pub fn window(&self, point: &Point, edge: f64) -> Result<Window> {
        let tables = self.nominal_tables(point)?;
        let (delay, transition) =
            if point.output_rise { (&tables.cell_rise, &tables.rise_transition) } else { (&tables.cell_fall, &tables.fall_transition) };
        let shipped = self.job.shipped;
        let seconds = shipped.time_unit_ns * 1e-9;
        let delay = char::interpolate(delay, point.slew, point.load)? * seconds;
        let output_2080 = char::interpolate(transition, point.slew, point.load)? * shipped.thresholds.slew_derate * seconds;
        let input_2080 = self.job.input_2080(point.slew);
        if !(delay.is_finite() && output_2080 > 0.0) {
            bail!("{}: no nominal delay and transition at {}", self.job.cell.name, point.key());
        }
        let step = match self.settings.step {
            StepRule::Sample => sample_step(input_2080, output_2080),
            StepRule::Reference => reference_step(input_2080, output_2080),
        };
        let stop = edge + ramp_length(shipped, point.slew) + WINDOW_SHARE * (delay.max(0.0) + output_2080) + 20e-12;
        Ok(Window { step, stop })
    }

    fn seed(&self, sample: usize) -> u64 {
        crate::deck::seed(self.settings.seed, &self.study, &self.group, &self.job.cell.name, sample)
    }

    /// Control lines that print every device variable before the first point.
    fn prints(&self) -> String {
        let mut text = String::from("* mismatch draws\n");
        for (k, variable) in self.mismatch.variables.iter().enumerate() {
            let _ = writeln!(text, "let {} = {}\nprint {}", draw_name(k), variable.vector, draw_name(k));
        }
        text
    }

    /// A sample as messages name it, with its die file where it has one.
    fn sample_label(&self, sample: usize) -> String {
        match self.dies.as_ref().and_then(|files| files.get(sample)) {
            Some(file) => format!("{} sample {sample} on die file {}", self.job.cell.name, file.display()),
            None => format!("{} sample {sample}", self.job.cell.name),
        }
    }

    /// The model lines of one sample's deck.
    fn models(&self, sample: usize) -> Result<bench::Models> {
        match &self.dies {
            None => bench::models(self.job.bench, self.switches, None),
            Some(files) => {
                let file = files.get(sample).ok_or_else(|| anyhow!("{} sample {sample}: no die file", self.job.cell.name))?;
                bench::models(self.job.bench, self.switches, Some(file))
            }
        }
    }

    /// The deck of one sample over `points`.
    pub fn deck(&self, points: &[Point], sample: usize) -> Result<SampleDeck> {
        let job = self.job;
        let fastest = job.fastest()?;
        let mut windows = Vec::new();
        let mut edges = Vec::new();
        for point in points {
            let edge = char::stimulus(job.cell, job.shipped, job.bench.vdd, point, fastest)?.1;
            windows.push(self.window(point, edge)?);
            edges.push(edge);
        }
        let models = self.models(sample)?;
        let frame = Frame { sample, seed: self.seed(sample), models: models.text, framing: Framing::Alter, preamble: self.prints() };
        let deck = char::arc_deck(job.bench, job.cell, job.shipped, points, &windows, &frame)?;
        let mut names = deck.names.clone();
        names.extend((0..self.mismatch.variables.len()).map(draw_name));
        Ok(SampleDeck { text: deck.text, names, files: models.files, windows, edges })
    }

    /// Runs every sample of `samples` for the points it lacks, one deck a sample.
    pub fn run(&self, points: &[Point], samples: Range<usize>) -> Result<()> {
        let job = self.job;
        samples.into_par_iter().try_for_each(|sample| -> Result<()> {
            let fresh: Vec<Point> = {
                let measures = self.measures.lock().unwrap();
                let mut seen = BTreeSet::new();
                points.iter().filter(|p| !measures.contains_key(&(p.key(), sample)) && seen.insert(p.key())).cloned().collect()
            };
            if fresh.is_empty() {
                return Ok(());
            }
            let deck = self.deck(&fresh, sample)?;
            let (windows, edges) = (&deck.windows, &deck.edges);
            let label = || self.sample_label(sample);
            let outcome = job.runner.run(&deck.text, &deck.files, &deck.names).with_context(label)?;
            *self.cpu_seconds.lock().unwrap() += outcome.cpu_seconds;

            // the draws of a sample never change from deck to deck
            let drawn = (0..self.mismatch.variables.len())
                .map(|k| outcome.get(&draw_name(k)))
                .collect::<Result<Vec<f64>>>()
                .with_context(|| format!("{} draws", label()))?;
            {
                let mut draws = self.draws.lock().unwrap();
                match draws.get(&sample) {
                    Some(before) if *before != drawn => bail!("{} sample {sample}: draws differ between two decks", job.cell.name),
                    Some(_) => {}
                    None => {
                        draws.insert(sample, drawn);
                    }
                }
            }

            let mut measures = self.measures.lock().unwrap();
            for (((point, result), window), edge) in fresh.iter().zip(char::read_points(&outcome, fresh.len())).zip(windows).zip(edges) {
                let checked = result.and_then(|m| {
                    char::check_start(&m, point.output_rise, job.bench.vdd)?;
                    char::check_limits(&m, *edge, window)?;
                    Ok(m)
                });
                measures.insert((point.key(), sample), checked.map_err(|e| format!("{e:#}")));
            }
            Ok(())
        })
    }

    /// ngspice cpu-seconds of this sampler's decks, cached decks counting none.
    pub fn cpu_seconds(&self) -> f64 {
        *self.cpu_seconds.lock().unwrap()
    }

    /// Point-samples measured, every side state counted.
    pub fn point_samples(&self) -> usize {
        self.measures.lock().unwrap().len()
    }

    /// Printed draws of one sample, once a deck of it has run.
    pub fn draws_of(&self, sample: usize) -> Option<Vec<f64>> {
        self.draws.lock().unwrap().get(&sample).cloned()
    }

    /// Measures of one point over `samples`, in seconds.
    pub fn series(&self, point: &Point, samples: Range<usize>) -> Result<Vec<Measure>> {
        let measures = self.measures.lock().unwrap();
        samples
            .map(|sample| match measures.get(&(point.key(), sample)) {
                Some(Ok(m)) => Ok(*m),
                Some(Err(reason)) => bail!("{} sample {sample}: {reason}", point.key()),
                None => bail!("{} sample {sample}: not simulated", point.key()),
            })
            .collect()
    }

    /// Regressors of `samples`, from the printed draws standardised by device sigma.
    pub fn regressors(&self, samples: Range<usize>) -> Result<Vec<Regressor>> {
        let draws = self.draws.lock().unwrap();
        let rows = samples
            .clone()
            .map(|sample| draws.get(&sample).ok_or_else(|| anyhow!("sample {sample}: no draws")))
            .collect::<Result<Vec<_>>>()?;
        let mismatch = self.mismatch;
        let mut standardised = Vec::new();
        for (k, variable) in mismatch.variables.iter().enumerate() {
            let key = variable.geometry_key();
            let device = mismatch.sigmas.get(&key).ok_or_else(|| anyhow!("no device sigma for {key}"))?;
            let printed: Vec<f64> = rows.iter().map(|row| row[k]).collect();
            moves(self.switches, &printed, device.nominal).with_context(|| format!("{} {}", variable.device, variable.name))?;
            standardised.push(estimate::standardise(&printed, device.nominal, device.sigma)?);
        }
        mismatch
            .regressor_members()
            .into_iter()
            .map(|(name, members)| {
                let columns: Vec<Vec<f64>> = members.iter().map(|&k| standardised[k].clone()).collect();
                estimate::regressor(&name, &columns)
            })
            .collect()
    }
}

/// Draws that all sit at the nominal value (zero once standardised) while
/// mismatch is on mean the deck drew nothing.
pub fn moves(switches: Switches, printed: &[f64], nominal: f64) -> Result<()> {
    if switches.mismatch == 1 && printed.iter().all(|&p| p == nominal) {
        bail!("draws are all zero while mismatch is on");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Figures of one point
// ---------------------------------------------------------------------------

/// Delay and transition sigma of one arc, edge, slew and load, the slowest side
/// state by mean delay.
#[derive(Clone, Debug)]
pub struct Figure {
    pub arc: usize,
    pub output_rise: bool,
    pub slew: f64,
    pub load: f64,
    pub side: usize,
    pub delay: Estimate,
    pub transition: Estimate,
}

impl Figure {
    pub fn worst_spread(&self) -> f64 {
        self.delay.delta_spread.max(self.transition.delta_spread)
    }
}

/// Every side state's point of one arc, edge, slew and load.
pub fn side_points(job: &Job, arc: usize, output_rise: bool, slew: f64, load: f64) -> Result<Vec<Point>> {
    let cell = job.cell;
    let input_rise = char::input_edge(cell, &cell.arcs[arc], output_rise)?;
    Ok(char::sides_for_edge(cell, &cell.arcs[arc], output_rise)?
        .into_iter()
        .map(|side| Point { arc, side, output_rise, input_rise, slew, load })
        .collect())
}

impl Sampler<'_> {
    /// Sigma of delay and transition in picoseconds at one point, over `samples`.
    pub fn figure(&self, arc: usize, output_rise: bool, slew: f64, load: f64, samples: Range<usize>) -> Result<Figure> {
        let job = self.job;
        let regressors = self.regressors(samples.clone())?;
        let bootstrap = estimate::Settings { resamples: RESAMPLES, seed: self.settings.seed };
        let mut slowest: Option<(usize, f64, Vec<Measure>)> = None;
        for point in side_points(job, arc, output_rise, slew, load)? {
            let series = self.series(&point, samples.clone())?;
            let mean = series.iter().map(|m| m.delay).sum::<f64>() / series.len() as f64;
            if slowest.as_ref().is_none_or(|(_, best, _)| mean > *best) {
                slowest = Some((point.side, mean, series));
            }
        }
        let (side, _, series) = slowest.ok_or_else(|| anyhow!("no side state gives this edge"))?;
        let picoseconds = 1e12;
        let delays: Vec<f64> = series.iter().map(|m| m.delay * picoseconds).collect();
        let transitions: Vec<f64> = series.iter().map(|m| m.transition / job.shipped.thresholds.slew_derate * picoseconds).collect();
        let delay = estimate::estimate(&delays, &regressors, &bootstrap).context("delay sigma")?;
        let transition = estimate::estimate(&transitions, &regressors, &bootstrap).context("transition sigma")?;
        Ok(Figure { arc, output_rise, slew, load, side, delay, transition })
    }
}

/// Puts each arc's sigma tables into the cell's result, or moves the arc to the
/// misses with its reason.
pub fn apply(result: &mut CellResult, sigma: CellSigma, misses: &mut Vec<Miss>) {
    let mut kept = Vec::new();
    for (mut tables, found) in std::mem::take(&mut result.arcs).into_iter().zip(sigma.tables) {
        match found {
            Ok(sigma) => {
                tables.sigma = Some(sigma);
                kept.push(tables);
            }
            Err(reason) => misses.push(Miss { cell: result.cell.name.clone(), arc: arc_label(&tables), reason: format!("sigma: {reason}") }),
        }
    }
    result.arcs = kept;
}

// ---------------------------------------------------------------------------
// Monte Carlo step against the reference step
// ---------------------------------------------------------------------------

/// One figure at the Monte Carlo step and at the reference step, on the same
/// samples and draws, in picoseconds.
#[derive(Clone, Debug)]
pub struct StepFigure {
    pub label: String,
    /// Regression sigma at the Monte Carlo step.
    pub coarse_ps: f64,
    /// Regression sigma at the reference step.
    pub fine_ps: f64,
    /// Part of the per-sample difference that the draws explain.
    pub explained_ps: f64,
    /// Residual deviation of the difference after the fit on the draws.
    pub residual_ps: f64,
    /// Plain sample deviation of the difference.
    pub plain_ps: f64,
    pub samples: usize,
}

impl StepFigure {
    /// Change of the estimator's own result between the two steps.
    pub fn change(&self) -> f64 {
        (self.coarse_ps - self.fine_ps).abs()
    }

    /// The larger of the two held figures.
    pub fn worst(&self) -> f64 {
        self.change().max(self.explained_ps)
    }

    pub fn passes(&self, bar: f64) -> bool {
        self.change() <= bar && self.explained_ps <= bar
    }

    pub fn line(&self, bar: f64) -> String {
        format!(
            "{} {}: sigma {:.4} ps at the Monte Carlo step, {:.4} ps at the reference step, change {:.4} ps; difference explained by the draws {:.4} ps, residual {:.4} ps, plain {:.4} ps over {} samples",
            if self.passes(bar) { "pass" } else { "FAIL" },
            self.label,
            self.coarse_ps,
            self.fine_ps,
            self.change(),
            self.explained_ps,
            self.residual_ps,
            self.plain_ps,
            self.samples
        )
    }
}

/// Values of one figure at the two steps, paired by sample. Every sample must
/// stand at both steps, in the same order.
pub fn paired(coarse: &[(usize, f64)], fine: &[(usize, f64)]) -> Result<(Vec<f64>, Vec<f64>)> {
    for (sample, _) in coarse {
        if !fine.iter().any(|(other, _)| other == sample) {
            bail!("sample {sample} stands at the Monte Carlo step but not at the reference step");
        }
    }
    for (sample, _) in fine {
        if !coarse.iter().any(|(other, _)| other == sample) {
            bail!("sample {sample} stands at the reference step but not at the Monte Carlo step");
        }
    }
    if coarse.iter().zip(fine).any(|(a, b)| a.0 != b.0) {
        bail!("the samples of the two steps are not in the same order");
    }
    Ok((coarse.iter().map(|p| p.1).collect(), fine.iter().map(|p| p.1).collect()))
}

/// The draws of every sample must be the same at both steps.
pub fn same_draws(coarse: &BTreeMap<usize, Vec<f64>>, fine: &BTreeMap<usize, Vec<f64>>, samples: Range<usize>) -> Result<()> {
    for sample in samples {
        match (coarse.get(&sample), fine.get(&sample)) {
            (Some(a), Some(b)) if a == b => {}
            (Some(_), Some(_)) => bail!("sample {sample}: draws differ between the two steps"),
            (None, _) => bail!("sample {sample}: no draws at the Monte Carlo step"),
            (_, None) => bail!("sample {sample}: no draws at the reference step"),
        }
    }
    Ok(())
}

/// Both step figures of one series pair. The difference is fitted on the same
/// regressors as the sigma, and its explained part is the root of the summed
/// squared slopes less their bias (the residual variance times the trace of
/// the slope block), so that step jitter alone does not show as explained.
pub fn step_figure(label: &str, coarse: &[(usize, f64)], fine: &[(usize, f64)], regressors: &[Regressor], settings: &estimate::Settings) -> Result<StepFigure> {
    let (coarse, fine) = paired(coarse, fine).with_context(|| label.to_string())?;
    let at_coarse = estimate::estimate(&coarse, regressors, settings).with_context(|| format!("{label} at the Monte Carlo step"))?;
    let at_fine = estimate::estimate(&fine, regressors, settings).with_context(|| format!("{label} at the reference step"))?;
    let difference: Vec<f64> = coarse.iter().zip(&fine).map(|(a, b)| a - b).collect();
    let fitted = estimate::estimate(&difference, regressors, settings).with_context(|| format!("{label} step difference"))?;
    let explained = (fitted.sigma.powi(2) - fitted.residual_sigma.powi(2)).max(0.0).sqrt();
    Ok(StepFigure {
        label: label.to_string(),
        coarse_ps: at_coarse.sigma,
        fine_ps: at_fine.sigma,
        explained_ps: explained,
        residual_ps: fitted.residual_sigma,
        plain_ps: fitted.plain,
        samples: coarse.len(),
    })
}

/// Holds the Monte Carlo step to the reference step on the table's own samples: at
/// four points of every arc (first, middle and last of the kit grid, and the
/// first slew at the last load), both edges, delay and transition.
pub fn step_test(coarse: &Sampler, fine: &Sampler) -> Result<Vec<StepFigure>> {
    let job = coarse.job;
    let base = coarse.base_samples();
    let mut arcs = Vec::new();
    let mut table_points = Vec::new();
    let mut step_points = Vec::new();
    for nominal in &coarse.nominal.arcs {
        let arc = arc_index(job.cell, nominal)?;
        let (slews, loads) = job.shipped_cell.grid(&nominal.arc.output, &nominal.arc.input)?;
        // in the order of the table's first decks, so that they come from the cache
        for output_rise in [true, false] {
            for &slew in &slews {
                for &load in &loads {
                    table_points.extend(side_points(job, arc, output_rise, slew, load)?);
                }
            }
        }
        // the table step rule's three points, and the fastest input into the largest
        // load, where a step from the output time alone differs most from the smaller
        let mut held = char::step_rule_points(&slews, &loads).to_vec();
        held.push((slews[0], loads[loads.len() - 1]));
        for (slew, load) in held {
            for output_rise in [true, false] {
                step_points.extend(side_points(job, arc, output_rise, slew, load)?);
            }
            arcs.push((arc, nominal, slew, load));
        }
    }

    // the table's own first decks, then the step points at the reference step
    coarse.run(&table_points, 0..base)?;
    fine.run(&step_points, 0..base)?;
    same_draws(&coarse.draws.lock().unwrap(), &fine.draws.lock().unwrap(), 0..base).with_context(|| job.cell.name.clone())?;
    let regressors = coarse.regressors(0..base)?;
    let settings = estimate::Settings { resamples: RESAMPLES, seed: coarse.settings.seed };

    let mut figures = Vec::new();
    for (arc, nominal, slew, load) in arcs {
        for output_rise in [true, false] {
            // the side the Monte Carlo step writes, at both steps
            let side = coarse.figure(arc, output_rise, slew, load, 0..base)?.side;
            let point = side_points(job, arc, output_rise, slew, load)?
                .into_iter()
                .find(|p| p.side == side)
                .ok_or_else(|| anyhow!("side state {side} lost"))?;
            let series = |sampler: &Sampler| -> Result<Vec<(usize, Measure)>> {
                Ok((0..base).zip(sampler.series(&point, 0..base)?).collect())
            };
            let (at_coarse, at_fine) = (series(coarse)?, series(fine)?);
            let label = format!("{} {} {} slew {slew} load {load}", job.cell.name, arc_label(nominal), if output_rise { "rise" } else { "fall" });
            let picoseconds = 1e12;
            let derate = job.shipped.thresholds.slew_derate;
            let delay = |m: &Measure| m.delay * picoseconds;
            let transition = |m: &Measure| m.transition / derate * picoseconds;
            for (what, pick) in [("delay", &delay as &dyn Fn(&Measure) -> f64), ("transition", &transition)] {
                let values = |series: &[(usize, Measure)]| series.iter().map(|(s, m)| (*s, pick(m))).collect::<Vec<_>>();
                figures.push(step_figure(&format!("{label} {what}"), &values(&at_coarse), &values(&at_fine), &regressors, &settings)?);
            }
        }
    }
    Ok(figures)
}

/// The figure with the largest of the two held figures, or an error for an empty list.
pub fn worst_step(figures: &[StepFigure]) -> Result<&StepFigure> {
    figures.iter().max_by(|a, b| a.worst().total_cmp(&b.worst())).ok_or_else(|| anyhow!("no step figures"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reference_step_finer_than_the_sample_step() {
        let ps = 1e-12;
        // the table step where it is the finer: 0.02 of 10 ps
        assert!((reference_step(10.0 * ps, 1700.0 * ps) - 0.2 * ps).abs() < 1e-18);
        // a quarter of the 20 ps cap where the table step (0.02 of 1.5 ns) is coarser
        assert!((reference_step(1500.0 * ps, 1700.0 * ps) - 5.0 * ps).abs() < 1e-18);
        assert!((reference_step(1700.0 * ps, 1500.0 * ps) - 5.0 * ps).abs() < 1e-18);
        // just either side of the switch, 250 ps
        assert!((reference_step(249.0 * ps, 1000.0 * ps) - 4.98 * ps).abs() < 1e-18);
        assert!((reference_step(251.0 * ps, 1000.0 * ps) - 5.0 * ps).abs() < 1e-18);
        for (input, output) in [(10.0, 50.0), (100.0, 40.0), (2000.0, 3000.0), (30.0, 30.0)] {
            assert!(reference_step(input * ps, output * ps) <= REFERENCE_SHARE * sample_step(input * ps, output * ps) * (1.0 + 1e-12));
        }
    }

    #[test]
    fn zero_draws_with_mismatch_on_fail() {
        let off = Switches { process: 0, mismatch: 0 };
        assert!(moves(SWITCHES, &[0.1, 0.1, 0.1], 0.1).is_err());
        assert!(moves(SWITCHES, &[0.1, 0.1, 0.1 + 1e-12], 0.1).is_ok());
        assert!(moves(off, &[0.1, 0.1, 0.1], 0.1).is_ok());
    }

    fn step(label: &str, coarse: f64, fine: f64, explained: f64) -> StepFigure {
        StepFigure { label: label.into(), coarse_ps: coarse, fine_ps: fine, explained_ps: explained, residual_ps: 0.2, plain_ps: 0.3, samples: 50 }
    }

    #[test]
    fn worst_step_in_both_orders() {
        let a = step("a", 10.0, 10.1, 0.02);
        let b = step("b", 20.0, 19.7, 0.01);
        let c = step("c", 5.0, 5.0, 0.4);
        assert_eq!(worst_step(&[a.clone(), b.clone()]).unwrap().label, "b");
        assert_eq!(worst_step(&[b.clone(), a.clone()]).unwrap().label, "b");
        assert_eq!(worst_step(&[b.clone(), c.clone()]).unwrap().label, "c");
        assert_eq!(worst_step(&[c, b]).unwrap().label, "c");
        assert!(worst_step(&[]).is_err());
    }

    #[test]
    fn step_figures_just_past_the_bar() {
        let bar = 0.15;
        assert!(step("change", 0.0, 0.15, 0.0).passes(bar));
        assert!(!step("change", 10.0, 10.15 + 1e-9, 0.0).passes(bar));
        assert!(!step("change", 10.15 + 1e-9, 10.0, 0.0).passes(bar));
        assert!(step("change", 10.0, 10.15 - 1e-9, 0.0).passes(bar));
        assert!(step("explained", 10.0, 10.0, 0.15).passes(bar));
        assert!(!step("explained", 10.0, 10.0, 0.15 + 1e-9).passes(bar));
    }

    /// Regressors of `count` samples with three finger groups, the second of two devices.
    fn synthetic(count: usize, seed: u64) -> (Vec<Regressor>, Vec<Vec<f64>>) {
        use rand::SeedableRng;
        use rand_distr::{Distribution, StandardNormal};
        let mut rng = rand_chacha::ChaCha8Rng::seed_from_u64(seed);
        let mut normal = || -> f64 { StandardNormal.sample(&mut rng) };
        let columns: Vec<Vec<f64>> = (0..4).map(|_| (0..count).map(|_| normal()).collect()).collect();
        let regressors = vec![
            estimate::regressor("a", &columns[0..1]).unwrap(),
            estimate::regressor("b", &columns[1..3]).unwrap(),
            estimate::regressor("c", &columns[3..4]).unwrap(),
        ];
        let jitter = (0..count).map(|_| normal()).collect();
        let units = regressors.iter().map(|r| r.sum.iter().map(|x| x / (r.devices as f64).sqrt()).collect()).collect::<Vec<Vec<f64>>>();
        (regressors, vec![units[0].clone(), units[1].clone(), units[2].clone(), jitter])
    }

    fn indexed(values: &[f64]) -> Vec<(usize, f64)> {
        values.iter().copied().enumerate().collect()
    }

    fn settings() -> estimate::Settings {
        estimate::Settings { resamples: 50, seed: 3 }
    }

    /// A table-step value of 30 ps mean and about 10 ps sigma.
    fn fine_values(units: &[Vec<f64>]) -> Vec<f64> {
        (0..units[0].len()).map(|k| 30.0 + 8.0 * units[0][k] - 6.0 * units[1][k] + units[2][k]).collect()
    }

    #[test]
    fn jitter_alone_leaves_both_figures_small() {
        let (regressors, units) = synthetic(50, 11);
        let fine = fine_values(&units);
        // step jitter of 0.26 ps uncorrelated with the draws
        let coarse: Vec<f64> = fine.iter().zip(&units[3]).map(|(v, j)| v + 0.26 * j).collect();
        let figure = step_figure("jitter", &indexed(&coarse), &indexed(&fine), &regressors, &settings()).unwrap();
        assert!(figure.plain_ps > 0.15, "{}", figure.line(0.15));
        assert!(figure.residual_ps > 0.15, "{}", figure.line(0.15));
        assert!(figure.change() < 0.05 && figure.explained_ps < 0.1, "{}", figure.line(0.15));
        assert!(figure.passes(0.15));
    }

    #[test]
    fn shift_with_one_draw_fails_the_explained_figure() {
        let (regressors, units) = synthetic(50, 12);
        let fine = fine_values(&units);
        // 0.3 ps per unit of the third regressor, which moves the sigma by about 0.03 ps
        let coarse: Vec<f64> = fine.iter().zip(&units[2]).zip(&units[3]).map(|((v, x), j)| v + 0.3 * x + 0.02 * j).collect();
        let figure = step_figure("shift", &indexed(&coarse), &indexed(&fine), &regressors, &settings()).unwrap();
        assert!((figure.explained_ps - 0.3).abs() < 0.03, "{}", figure.line(0.15));
        assert!(figure.change() < 0.15, "{}", figure.line(0.15));
        assert!(!figure.passes(0.15));
    }

    /// Two orthogonal columns of plus and minus one, and a difference of exactly
    /// 0.2 and 0.1 ps a unit of each: the explained part is the root of 0.05.
    #[test]
    fn explained_figure_by_hand() {
        let first: Vec<f64> = (0..16).map(|k| if k % 2 == 0 { 1.0 } else { -1.0 }).collect();
        let second: Vec<f64> = (0..16).map(|k| if (k / 2) % 2 == 0 { 1.0 } else { -1.0 }).collect();
        let regressors = vec![estimate::regressor("a", &[first.clone()]).unwrap(), estimate::regressor("b", &[second.clone()]).unwrap()];
        let fine: Vec<f64> = (0..16).map(|k| 20.0 + 3.0 * first[k] + (k as f64 * 0.37).sin()).collect();
        let coarse: Vec<f64> = (0..16).map(|k| fine[k] + 0.2 * first[k] + 0.1 * second[k]).collect();
        let figure = step_figure("hand", &indexed(&coarse), &indexed(&fine), &regressors, &settings()).unwrap();
        assert!((figure.explained_ps - 0.05f64.sqrt()).abs() < 1e-9, "{}", figure.line(0.15));
        assert!(figure.residual_ps < 1e-9, "{}", figure.line(0.15));
        // the plain deviation of 0.2a + 0.1b over these 16 samples is the root of 0.05 * 16 / 15
        assert!((figure.plain_ps - (0.05f64 * 16.0 / 15.0).sqrt()).abs() < 1e-9, "{}", figure.line(0.15));
        assert!(figure.change() < 0.2236, "{}", figure.line(0.15));
        assert!(!figure.passes(0.2236) && figure.passes(0.2237));
    }

    #[test]
    fn equal_steps_give_zero() {
        let (regressors, units) = synthetic(50, 13);
        let fine = fine_values(&units);
        let figure = step_figure("same", &indexed(&fine), &indexed(&fine), &regressors, &settings()).unwrap();
        assert_eq!((figure.change(), figure.explained_ps, figure.plain_ps), (0.0, 0.0, 0.0));
    }

    #[test]
    fn missing_seed_at_one_step_fails() {
        let (regressors, units) = synthetic(50, 14);
        let fine = indexed(&fine_values(&units));
        let mut short = fine.clone();
        short.remove(17);
        for (a, b) in [(&short, &fine), (&fine, &short)] {
            assert!(step_figure("missing", a, b, &regressors, &settings()).is_err());
        }
        let mut swapped = fine.clone();
        swapped.swap(3, 4);
        assert!(paired(&swapped, &fine).is_err());
        assert!(paired(&fine, &fine).is_ok());
    }

    #[test]
    fn draws_that_differ_between_steps_fail() {
        let draws: BTreeMap<usize, Vec<f64>> = (0..3).map(|s| (s, vec![0.1 * s as f64, 0.2])).collect();
        same_draws(&draws, &draws, 0..3).unwrap();
        let mut moved = draws.clone();
        moved.get_mut(&1).unwrap()[1] += 1e-9;
        assert!(same_draws(&draws, &moved, 0..3).unwrap_err().to_string().contains("differ"));
        assert!(same_draws(&moved, &draws, 0..3).is_err());
        let mut missing = draws.clone();
        missing.remove(&2);
        assert!(same_draws(&draws, &missing, 0..3).is_err());
        assert!(same_draws(&missing, &draws, 0..3).is_err());
    }
}
