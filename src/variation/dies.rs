// ---------------------------------------------------------------------------
// variation/dies.rs : pooled versus individual dies on chain depth
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{anyhow, bail, ensure, Context, Result};
use rayon::prelude::*;

use super::plot;
use crate::chain::{self, Chain};
use crate::char::Job;
use crate::kit::mismatch::Variable;
use crate::kit::process;
use crate::bench::Switches;
use crate::stats::{self, probability, Column, FTest, Fit, Term};

// ---------------------------------------------------------------------------
// Design
// ---------------------------------------------------------------------------

/// Study name that enters the deck seeds.
pub const STUDY: &str = "dies";
/// Largest relative difference between a frozen die's delay and its draw run's.
pub const FROZEN_SHARE: f64 = 1e-6;
/// Largest relative difference between a printed process value and the die's.
pub const PRINTED_SHARE: f64 = 1e-12;
/// The study's count: per-chip slope intervals inside the pooled one.
pub const STUDY_COUNT: (usize, usize) = (16, 17);

/// What the study runs.
#[derive(Clone, Debug)]
pub struct Plan {
    pub arc: usize,
    pub depths: Vec<usize>,
    pub dies: usize,
    pub samples: usize,
    pub seed: u64,
    /// Run folder that holds the die parameter files.
    pub folder: PathBuf,
}

/// One local sample's path delay, ps.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Observation {
    pub die: usize,
    pub depth: usize,
    pub sample: usize,
    pub delay: f64,
}

/// One die's global draw, frozen.
#[derive(Clone, Debug)]
pub struct Die {
    /// From 1, as the report names it.
    pub number: usize,
    pub seed: u64,
    pub values: Vec<(String, f64)>,
    pub file: PathBuf,
    /// Deepest chain's delay in the draw run and with the frozen file, ps.
    pub drawn_delay: f64,
    pub frozen_delay: f64,
}

fn die_group(number: usize) -> String {
    format!("die{number}")
}

fn sample_group(number: usize, depth: usize) -> String {
    format!("die{number}/depth{depth}")
}

// ---------------------------------------------------------------------------
// Fits
// ---------------------------------------------------------------------------

/// Every die holds each depth exactly `samples` times, each sample once, all finite.
pub fn check_design(observations: &[Observation], dies: usize, depths: &[usize], samples: usize) -> Result<()> {
    ensure!(dies >= 2, "{dies} dies; the comparison needs at least two");
    ensure!(depths.len() >= 2, "depths {depths:?}: a line needs at least two");
    for die in 1..=dies {
        for &depth in depths {
            for sample in 0..samples {
                let found: Vec<&Observation> =
                    observations.iter().filter(|o| o.die == die && o.depth == depth && o.sample == sample).collect();
                match found[..] {
                    [one] if one.delay.is_finite() => {}
                    [one] => bail!("die {die} depth {depth} sample {sample}: delay {}", one.delay),
                    [] => bail!("die {die} depth {depth} sample {sample} is missing"),
                    _ => bail!("die {die} depth {depth} sample {sample} is given {} times", found.len()),
                }
            }
        }
    }
    ensure!(
        observations.len() == dies * depths.len() * samples,
        "{} observations where {dies} dies of {} depths and {samples} samples make {}",
        observations.len(),
        depths.len(),
        dies * depths.len() * samples
    );
    Ok(())
}

/// Delay on depth.
pub fn fit_line(observations: &[Observation]) -> Result<Fit> {
    let delays: Vec<f64> = observations.iter().map(|o| o.delay).collect();
    let depths: Vec<f64> = observations.iter().map(|o| o.depth as f64).collect();
    stats::ols(&delays, &[Column::new("depth", depths)])
}

pub fn slope(fit: &Fit) -> &Term {
    &fit.terms[1]
}

pub fn intercept(fit: &Fit) -> &Term {
    &fit.terms[0]
}

/// Whether `outer` holds the whole of `inner`, ends included.
pub fn contains(outer: &Term, inner: &Term) -> bool {
    outer.lower <= inner.lower && inner.upper <= outer.upper
}

/// Whether an interval holds a value, ends included.
pub fn covers(interval: &Term, value: f64) -> bool {
    interval.lower <= value && value <= interval.upper
}

/// The die×depth interaction: separate slopes against one slope, both with
/// an intercept a die.
pub fn interaction(observations: &[Observation], dies: usize) -> Result<FTest> {
    let delays: Vec<f64> = observations.iter().map(|o| o.delay).collect();
    let depth: Vec<f64> = observations.iter().map(|o| o.depth as f64).collect();
    let mut reduced = Vec::new();
    let mut products = Vec::new();
    for die in 2..=dies {
        let indicator: Vec<f64> = observations.iter().map(|o| if o.die == die { 1.0 } else { 0.0 }).collect();
        products.push(Column::new(&format!("die{die}xdepth"), indicator.iter().zip(&depth).map(|(i, d)| i * d).collect()));
        reduced.push(Column::new(&format!("die{die}"), indicator));
    }
    reduced.push(Column::new("depth", depth));
    let mut full = reduced.clone();
    full.extend(products);
    let reduced = stats::ols(&delays, &reduced).context("fit with one slope")?;
    let full = stats::ols(&delays, &full).context("fit with a slope a die")?;
    stats::nested_f_test(&reduced, &full)
}

/// Between-die variance of the slope, ps² a stage squared, with its 95%
/// interval. Each die's slope varies by `within` = σ²/Sxx about its own
/// true slope, and the true slopes by the between-die variance, so the
/// slopes' sample variance over `within` is F(D - 1, freedom) times
/// (1 + between / within). The interval inverts that F.
#[derive(Clone, Copy, Debug)]
pub struct SlopeVariance {
    pub estimate: f64,
    pub lower: f64,
    pub upper: f64,
    pub within: f64,
    /// Sample variance of the die slopes over `within`.
    pub ratio: f64,
}

pub fn slope_variance(slopes: &[f64], sxx: f64, error_variance: f64, freedom: usize) -> Result<SlopeVariance> {
    ensure!(slopes.len() >= 2, "{} slopes; a variance needs two", slopes.len());
    ensure!(slopes.iter().all(|s| s.is_finite()), "a slope is not finite");
    ensure!(sxx > 0.0 && error_variance > 0.0, "Sxx {sxx} and error variance {error_variance} must be above zero");
    let count = slopes.len() as f64;
    let mean = slopes.iter().sum::<f64>() / count;
    let spread = slopes.iter().map(|s| (s - mean).powi(2)).sum::<f64>() / (count - 1.0);
    let within = error_variance / sxx;
    let ratio = spread / within;
    let level = stats::LEVEL;
    let high_quantile = stats::f_quantile(0.5 + level / 2.0, slopes.len() - 1, freedom)?;
    let low_quantile = stats::f_quantile(0.5 - level / 2.0, slopes.len() - 1, freedom)?;
    Ok(SlopeVariance {
        estimate: spread - within,
        lower: ((ratio / high_quantile - 1.0) * within).max(0.0),
        upper: ((ratio / low_quantile - 1.0) * within).max(0.0),
        within,
        ratio,
    })
}

/// Fits of every die and pooled, and the four figures.
#[derive(Clone, Debug)]
pub struct Analysis {
    pub dies: Vec<Fit>,
    pub pooled: Fit,
    /// Per-die slope intervals inside the pooled one.
    pub contained: usize,
    /// Per-die slope intervals that hold the pooled slope.
    pub covering: usize,
    pub interaction: FTest,
    pub variance: SlopeVariance,
}

pub fn analyse(observations: &[Observation], dies: usize, depths: &[usize], samples: usize) -> Result<Analysis> {
    check_design(observations, dies, depths, samples)?;
    let mut fits = Vec::new();
    for die in 1..=dies {
        let own: Vec<Observation> = observations.iter().copied().filter(|o| o.die == die).collect();
        fits.push(fit_line(&own).with_context(|| format!("die {die}"))?);
    }
    let pooled = fit_line(observations).context("pooled fit")?;
    let contained = fits.iter().filter(|f| contains(slope(&pooled), slope(f))).count();
    let covering = fits.iter().filter(|f| covers(slope(f), slope(&pooled).estimate)).count();
    let interaction = interaction(observations, dies)?;

    // every die has the same depths, so the same Sxx
    let mean = depths.iter().sum::<usize>() as f64 / depths.len() as f64;
    let sxx = samples as f64 * depths.iter().map(|&d| (d as f64 - mean).powi(2)).sum::<f64>();
    let error_variance = fits.iter().map(|f| f.squared_error).sum::<f64>() / interaction.denominator as f64;
    let slopes: Vec<f64> = fits.iter().map(|f| slope(f).estimate).collect();
    let variance = slope_variance(&slopes, sxx, error_variance, interaction.denominator)?;
    Ok(Analysis { dies: fits, pooled, contained, covering, interaction, variance })
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// The study's chains, process terms and nominal windows.
pub struct DieBench<'a> {
    pub job: &'a Job<'a>,
    pub plan: &'a Plan,
    pub chains: Vec<(Chain, chain::Measure, crate::bench::Window)>,
    pub kit_file: PathBuf,
    kit_text: String,
    pub terms: Vec<String>,
    pub variables: &'a [Variable],
}

impl<'a> DieBench<'a> {
    /// Chains of every depth with the rising edge at the first counted input,
    /// each with its window from the nominal run.
    pub fn new(job: &'a Job<'a>, plan: &'a Plan, variables: &'a [Variable]) -> Result<DieBench<'a>> {
        let slew = chain::middle_slew(job, plan.arc)?;
        let chains = plan
            .depths
            .par_iter()
            .map(|&depth| {
                let chain = Chain { arc: plan.arc, side: 0, depth, launch_rise: true, slew };
                let (measure, window) = chain::nominal(job, &chain)?;
                Ok((chain, measure, window))
            })
            .collect::<Result<Vec<_>>>()?;
        let kit_file = process::fet_parameters(&job.bench.models)?;
        let kit_text = std::fs::read_to_string(&kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
        let terms = process::terms(&kit_text).with_context(|| kit_file.display().to_string())?;
        std::fs::create_dir_all(&plan.folder)?;
        Ok(DieBench { job, plan, chains, kit_file, kit_text, terms, variables })
    }

    fn deepest(&self) -> Result<&(Chain, chain::Measure, crate::bench::Window)> {
        self.chains.iter().max_by_key(|(c, _, _)| c.depth).ok_or_else(|| anyhow!("no chains"))
    }

    fn process_frame<'b>(&'b self, sample: usize, seed: u64, switches: Switches, die: Option<&'b Path>) -> chain::Frame<'b> {
        let (parameters, prints, printed) = chain::parameter_prints(&self.terms);
        chain::Frame { sample, seed, switches, die, models: None, parameters, prints, printed, between: Vec::new() }
    }

    fn printed_values(&self, outcome: &crate::spice::Outcome) -> Result<Vec<(String, f64)>> {
        (0..self.terms.len()).map(|k| Ok((self.terms[k].clone(), outcome.get(&format!("pr{k}"))?))).collect()
    }

    /// Draws die `number`'s process terms, writes its parameter file and holds
    /// the frozen die with mismatch off to the draw run.
    pub fn draw(&self, number: usize) -> Result<Die> {
        let job = self.job;
        let (chain, _, window) = self.deepest()?;
        let seed = crate::deck::seed(self.plan.seed, STUDY, &die_group(number), &job.cell.name, 0);

        // global draw, each process term once
        let frame = self.process_frame(0, seed, Switches { process: 1, mismatch: 0 }, None);
        let (drawn, outcome) = chain::run(job, chain, window, &frame).with_context(|| format!("die {number} draw"))?;
        let values = self.printed_values(&outcome).with_context(|| format!("die {number} draw"))?;

        // parameter file
        let folder = self.plan.folder.join(die_group(number));
        std::fs::create_dir_all(&folder)?;
        let name = self.kit_file.file_name().ok_or_else(|| anyhow!("{} has no file name", self.kit_file.display()))?;
        let file = folder.join(name);
        std::fs::write(&file, process::freeze(&self.kit_text, &self.kit_file, &values)?)?;
        let die = Die { number, seed, values, file: std::fs::canonicalize(&file)?, drawn_delay: drawn.delay * 1e12, frozen_delay: f64::NAN };
        self.check_file(&die)?;

        // frozen, mismatch off
        let frame = self.process_frame(0, seed, Switches::OFF, Some(&die.file));
        let (frozen, outcome) = chain::run(job, chain, window, &frame).with_context(|| format!("die {number} frozen"))?;
        same_values(&self.printed_values(&outcome)?, &die.values).with_context(|| format!("die {number} frozen"))?;
        let (drawn_delay, frozen_delay) = (die.drawn_delay, frozen.delay * 1e12);
        ensure!(
            (drawn_delay - frozen_delay).abs() <= FROZEN_SHARE * drawn_delay.abs(),
            "die {number}: the frozen die gives {frozen_delay:.6} ps at depth {}, its draw run {drawn_delay:.6} ps",
            chain.depth
        );
        Ok(Die { frozen_delay, ..die })
    }

    /// A die's parameter file must read back the values the die drew.
    pub fn check_file(&self, die: &Die) -> Result<()> {
        let frozen = process::read_die_file(&die.file, &self.terms).with_context(|| format!("die {}", die.number))?;
        same_values(&frozen, &die.values).with_context(|| format!("die {}: the parameter file reads back other values than were drawn", die.number))
    }

    /// One local sample of one die at one depth: its measure and every printed value.
    pub fn local(&self, die: &Die, depth: usize, sample: usize) -> Result<(chain::Measure, crate::spice::Outcome)> {
        let job = self.job;
        let (chain, _, window) = self
            .chains
            .iter()
            .find(|(c, _, _)| c.depth == depth)
            .ok_or_else(|| anyhow!("no chain of depth {depth}"))?;
        let seed = crate::deck::seed(self.plan.seed, STUDY, &sample_group(die.number, depth), &job.cell.name, sample);
        let mut frame = self.process_frame(sample, seed, Switches { process: 0, mismatch: 1 }, Some(&die.file));
        let (draws, names) = chain::draw_prints(self.variables, "xdut", depth)?;
        frame.prints += &draws;
        frame.printed.extend(names);
        let label = || format!("die {} depth {depth} sample {sample}", die.number);
        let (measure, outcome) = chain::run(job, chain, window, &frame).with_context(label)?;
        same_values(&self.printed_values(&outcome)?, &die.values).with_context(label)?;
        Ok((measure, outcome))
    }
}

/// Printed process values against a die's, term by term.
pub fn same_values(printed: &[(String, f64)], die: &[(String, f64)]) -> Result<()> {
    ensure!(printed.len() == die.len(), "{} printed process values for {} terms", printed.len(), die.len());
    for ((name, value), (term, expected)) in printed.iter().zip(die) {
        ensure!(name == term, "printed {name} where {term} is due");
        ensure!(
            (value - expected).abs() <= PRINTED_SHARE * expected.abs(),
            "process term {name} prints {value:e}, the die holds {expected:e}"
        );
    }
    Ok(())
}

/// Everything one study run found.
pub struct Study {
    pub plan: Plan,
    pub cell: String,
    pub arc: String,
    pub slew: f64,
    /// Nominal path delay of each depth, ps, and each window's step, s.
    pub nominal: Vec<(usize, f64, f64)>,
    pub terms: Vec<String>,
    pub dies: Vec<Die>,
    pub observations: Vec<Observation>,
    pub analysis: Analysis,
    pub cpu_seconds: f64,
}

/// Draws every die, runs its local samples at every depth and fits them.
pub fn run(job: &Job, plan: &Plan, variables: &[Variable]) -> Result<Study> {
    let cpu_before = job.runner.stats.lock().unwrap().cpu_seconds;
    let bench = DieBench::new(job, plan, variables)?;
    let dies = (1..=plan.dies).into_par_iter().map(|number| bench.draw(number)).collect::<Result<Vec<Die>>>()?;

    // local samples, every failure named
    let mut work = Vec::new();
    for die in &dies {
        for &depth in &plan.depths {
            for sample in 0..plan.samples {
                work.push((die, depth, sample));
            }
        }
    }
    let failures = Mutex::new(Vec::new());
    let observations: Vec<Observation> = work
        .par_iter()
        .filter_map(|&(die, depth, sample)| match bench.local(die, depth, sample) {
            Ok((measure, _)) => Some(Observation { die: die.number, depth, sample, delay: measure.delay * 1e12 }),
            Err(error) => {
                failures.lock().unwrap().push(format!("{error:#}"));
                None
            }
        })
        .collect();
    let failures = failures.into_inner().unwrap();
    if let Some(first) = failures.first() {
        bail!("{} of {} local samples failed; the first: {first}", failures.len(), work.len());
    }

    let analysis = analyse(&observations, plan.dies, &plan.depths, plan.samples)?;
    let arc = &job.cell.arcs[plan.arc];
    Ok(Study {
        plan: plan.clone(),
        cell: job.cell.name.clone(),
        arc: format!("{}->{}", arc.input, arc.output),
        slew: bench.chains[0].0.slew,
        nominal: bench.chains.iter().map(|(c, m, w)| (c.depth, m.delay * 1e12, w.step)).collect(),
        terms: bench.terms.clone(),
        dies,
        observations,
        analysis,
        cpu_seconds: job.runner.stats.lock().unwrap().cpu_seconds - cpu_before,
    })
}

/// The rows of one die in the numpy harness's input: delay on depth.
pub fn numpy_rows(study: &Study, number: usize) -> Result<String> {
    let rows: Vec<&Observation> = study.observations.iter().filter(|o| o.die == number).collect();
    ensure!(!rows.is_empty(), "die {number} has no observations");
    let mut text = format!("design die{number}\nterms depth\n");
    for row in rows {
        text += &format!("row {:?} {:?}\n", row.delay, row.depth as f64);
    }
    text += "end\n";
    Ok(text)
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// Per die, the mean delay at each depth.
pub fn means(study: &Study, number: usize) -> Vec<(f64, f64)> {
    study
        .plan
        .depths
        .iter()
        .map(|&depth| {
            let values: Vec<f64> = study.observations.iter().filter(|o| o.die == number && o.depth == depth).map(|o| o.delay).collect();
            (depth as f64, values.iter().sum::<f64>() / values.len() as f64)
        })
        .collect()
}

/// Within-die standard deviation at one depth, pooled over the dies.
pub fn local_spread(observations: &[Observation], dies: usize, depth: usize) -> Result<f64> {
    let mut squares = 0.0;
    let mut freedom = 0usize;
    for die in 1..=dies {
        let values: Vec<f64> = observations.iter().filter(|o| o.die == die && o.depth == depth).map(|o| o.delay).collect();
        ensure!(values.len() >= 2, "die {die} depth {depth}: {} samples", values.len());
        let mean = values.iter().sum::<f64>() / values.len() as f64;
        squares += values.iter().map(|v| (v - mean).powi(2)).sum::<f64>();
        freedom += values.len() - 1;
    }
    ensure!(freedom > 0, "no samples at depth {depth}");
    Ok((squares / freedom as f64).sqrt())
}

fn interval(term: &Term) -> plot::Interval {
    plot::Interval { lower: term.lower, estimate: term.estimate, upper: term.upper }
}

/// The three figures of the study, as SVG files in `folder`.
pub fn plots(study: &Study, folder: &Path) -> Result<Vec<(String, PathBuf)>> {
    std::fs::create_dir_all(folder)?;
    let analysis = &study.analysis;
    let line = |fit: &Fit| plot::Line { intercept: intercept(fit).estimate, slope: slope(fit).estimate };
    let series: Vec<plot::DieSeries> = study
        .dies
        .iter()
        .zip(&analysis.dies)
        .map(|(die, fit)| plot::DieSeries { label: format!("die {}", die.number), means: means(study, die.number), line: line(fit) })
        .collect();
    let short = study.cell.trim_start_matches("sky130_fd_sc_hd__");
    let delay = folder.join("dies-delay.svg");
    plot::delay_against_depth(&delay, &format!("{short} {}: path delay against depth, die means and lines", study.arc), &series, line(&analysis.pooled))?;
    let labels: Vec<String> = study.dies.iter().map(|d| d.number.to_string()).collect();
    let slopes = folder.join("dies-slopes.svg");
    let die_slopes: Vec<(String, plot::Interval)> = labels.iter().cloned().zip(analysis.dies.iter().map(|f| interval(slope(f)))).collect();
    plot::intervals(&slopes, "Slope 95% intervals, pooled first", "slope, ps a stage", interval(slope(&analysis.pooled)), &die_slopes)?;
    let intercepts = folder.join("dies-intercepts.svg");
    let die_intercepts: Vec<(String, plot::Interval)> = labels.into_iter().zip(analysis.dies.iter().map(|f| interval(intercept(f)))).collect();
    plot::intervals(&intercepts, "Intercept 95% intervals, pooled first", "intercept, ps", interval(intercept(&analysis.pooled)), &die_intercepts)?;
    Ok(vec![
        ("Delay against depth".to_string(), delay),
        ("Slope intervals".to_string(), slopes),
        ("Intercept intervals".to_string(), intercepts),
    ])
}

fn term_text(term: &Term) -> String {
    format!("{:.4} ({:.4} to {:.4})", term.estimate, term.lower, term.upper)
}

/// What the four figures show about putting only local variation into POCV.
pub fn reading(analysis: &Analysis) -> Vec<String> {
    let count = analysis.dies.len();
    let pooled = slope(&analysis.pooled);
    let mut errors: Vec<f64> = analysis.dies.iter().map(|f| slope(f).std_error).collect();
    errors.sort_by(f64::total_cmp);
    let typical = errors[errors.len() / 2];
    let variance = &analysis.variance;
    let spread = variance.estimate.max(0.0).sqrt();
    let share = 100.0 * spread / pooled.estimate.abs();
    let test = &analysis.interaction;
    let mut text = Vec::new();
    if test.p_value < 1.0 - stats::LEVEL && variance.lower > 0.0 {
        text.push(format!(
            "The dies' slopes differ by more than their local spread. The die×depth F is {:.2} on {} and {} degrees of freedom (Prob>F {}), and the between-die slope standard deviation is {spread:.4} ps a stage ({share:.2}% of the pooled slope), against a median per-die slope standard error of {typical:.4} ps.",
            test.f, test.numerator, test.denominator, probability(test.p_value)
        ));
        text.push("A die's global draw moves every stage on it the same way, so its part of a path's delay grows with the number of stages and is shared by every path on the die. That part belongs to the corner. A POCV sigma is added in quadrature along a path, as independent stage variation is, and would understate a shift that every stage shares. The sigma tables therefore carry local variation only, which is what the within-die scatter about each die's line measures.".to_string());
    } else {
        text.push(format!(
            "The dies' slopes do not differ beyond their local spread. The die×depth F is {:.2} on {} and {} degrees of freedom (Prob>F {}), and the between-die slope variance interval reaches zero ({:.3e} to {:.3e} ps²).",
            test.f, test.numerator, test.denominator, probability(test.p_value), variance.lower, variance.upper
        ));
        text.push("Global variation then adds no depth-dependent term that the pooled line misses, so the part of the delay spread that grows with depth is local. That is the part a POCV sigma carries, and the global part stays with the corner.".to_string());
    }
    text.push(format!(
        "The pooled interval holds {} of the {count} per-die slope intervals (the study found {} of {}), and {} of the {count} per-die intervals hold the pooled slope. The pooled fit has {count} times a die's points, so its interval is narrower than a die's unless the die-to-die spread widens its residual, and the first count depends on the numbers of dies and samples as much as on the split of variation.",
        analysis.contained, STUDY_COUNT.0, STUDY_COUNT.1, analysis.covering
    ));
    text
}

/// The study's report in Markdown; `short` keeps the figures, fits and plots.
pub fn render(study: &Study, run: &str, plots: &[(String, PathBuf)], relative_to: &Path, short: bool) -> Result<String> {
    let analysis = &study.analysis;
    let plan = &study.plan;
    let count = analysis.dies.len();
    let mut out = String::new();
    writeln!(out, "# Pooled versus individual dies\n")?;
    writeln!(
        out,
        "Chains of {} through {} at depths {} were run with the rising edge at the first counted input, a {} ns ramp into an uncounted driver copy and one uncounted copy as the load. Each of {} dies is a global draw (process switch on, mismatch off) frozen into its own parameter file, and each die ran {} local samples (mismatch on) at every depth. The path delay runs from the first counted input to the last output. Generated by `epav dies` from {run}, with {:.0} ngspice cpu-s.\n",
        study.cell,
        study.arc,
        plan.depths.iter().map(|d| d.to_string()).collect::<Vec<_>>().join(", "),
        study.slew,
        count,
        plan.samples,
        study.cpu_seconds
    )?;

    // figures
    writeln!(out, "## 1. Figures\n")?;
    writeln!(out, "The four figures of the comparison are given below with the study's where it gives one.\n")?;
    writeln!(out, "| figure | this run | the study |")?;
    writeln!(out, "|---|---|---|")?;
    writeln!(out, "| per-die slope intervals inside the pooled interval | {} of {count} | {} of {} |", analysis.contained, STUDY_COUNT.0, STUDY_COUNT.1)?;
    writeln!(out, "| per-die slope intervals that hold the pooled slope | {} of {count} | not given |", analysis.covering)?;
    let test = &analysis.interaction;
    writeln!(out, "| die×depth interaction | F = {:.3} on {} and {} degrees of freedom, Prob>F {} | not given |", test.f, test.numerator, test.denominator, probability(test.p_value))?;
    let variance = &analysis.variance;
    writeln!(
        out,
        "| between-die slope variance | {:.3e} ps² ({:.3e} to {:.3e}) | not given |\n",
        variance.estimate, variance.lower, variance.upper
    )?;
    writeln!(out, "The variance interval inverts F({}, {}) on the ratio of the die slopes' variance ({:.3e} ps²) to the variance a die's own samples give its slope ({:.3e} ps²).\n", count - 1, test.denominator, variance.ratio * variance.within, variance.within)?;

    // reading
    writeln!(out, "## 2. What the figures show\n")?;
    for paragraph in reading(analysis) {
        writeln!(out, "{paragraph}\n")?;
    }

    // fits
    writeln!(out, "## 3. Fits of delay on depth\n")?;
    writeln!(out, "Each row is an ordinary least-squares line of path delay (ps) on depth with 95% intervals, as the study fitted its chips. The local spread grows with depth (section 6), so the residuals of a line are not of one variance.\n")?;
    writeln!(out, "| fit | intercept, ps | slope, ps a stage | R² | RMSE, ps | inside pooled | holds pooled slope |")?;
    writeln!(out, "|---|---|---|---|---|---|---|")?;
    let pooled = &analysis.pooled;
    writeln!(out, "| pooled | {} | {} | {:.5} | {:.3} | | |", term_text(intercept(pooled)), term_text(slope(pooled)), pooled.r_squared, pooled.root_mean_square_error)?;
    for (die, fit) in study.dies.iter().zip(&analysis.dies) {
        writeln!(
            out,
            "| die {} | {} | {} | {:.5} | {:.3} | {} | {} |",
            die.number,
            term_text(intercept(fit)),
            term_text(slope(fit)),
            fit.r_squared,
            fit.root_mean_square_error,
            if contains(slope(pooled), slope(fit)) { "yes" } else { "no" },
            if covers(slope(fit), slope(pooled).estimate) { "yes" } else { "no" }
        )?;
    }
    writeln!(out)?;

    // plots
    writeln!(out, "## 4. Plots\n")?;
    for (title, path) in plots {
        let shown = path.strip_prefix(relative_to).unwrap_or(path);
        writeln!(out, "![{title}]({})\n", shown.display())?;
    }
    if short {
        return Ok(out);
    }

    // dies
    writeln!(out, "## 5. Dies\n")?;
    let varying: Vec<usize> = (0..study.terms.len()).filter(|&k| study.dies.iter().any(|d| d.values[k].1 != study.dies[0].values[k].1)).collect();
    let fixed: Vec<&str> = (0..study.terms.len()).filter(|k| !varying.contains(k)).map(|k| study.terms[k].as_str()).collect();
    writeln!(
        out,
        "Each die's process terms as ngspice drew them, each once, and its depth-{} delay in the draw run and with the frozen file and mismatch off. Terms that took the same value on every die are left out of the table ({}).\n",
        plan.depths.iter().max().ok_or_else(|| anyhow!("the study has no depths"))?,
        if fixed.is_empty() { "none".to_string() } else { fixed.join(", ") }
    )?;
    let header: Vec<&str> = varying.iter().map(|&k| study.terms[k].as_str()).collect();
    writeln!(out, "| die | seed | {} | drawn, ps | frozen, ps |", header.join(" | "))?;
    writeln!(out, "|---|---|{}---|---|", "---|".repeat(header.len()))?;
    for die in &study.dies {
        let values: Vec<String> = varying.iter().map(|&k| format!("{:.4e}", die.values[k].1)).collect();
        writeln!(out, "| {} | {} | {} | {:.4} | {:.4} |", die.number, die.seed, values.join(" | "), die.drawn_delay, die.frozen_delay)?;
    }
    writeln!(out)?;

    // nominal chains
    writeln!(out, "## 6. Nominal chains\n")?;
    writeln!(out, "A coarse pilot run of each depth sets its samples' window and step, and the nominal delay is taken at that window. The local spread is the within-die standard deviation of the samples, pooled over the dies.\n")?;
    writeln!(out, "| depth | nominal delay, ps | sample step, ps | local spread, ps |")?;
    writeln!(out, "|---|---|---|---|")?;
    for (depth, delay, step) in &study.nominal {
        writeln!(out, "| {depth} | {delay:.3} | {:.3} | {:.4} |", step * 1e12, local_spread(&study.observations, study.dies.len(), *depth)?)?;
    }
    writeln!(out)?;

    Ok(out)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use rand::SeedableRng;
    use rand_chacha::ChaCha8Rng;
    use rand_distr::{Distribution, Normal};

    const DEPTHS: [usize; 4] = [1, 2, 4, 8];

    /// Dies with slope 20 + die shift, intercept 5, and local noise growing with depth.
    fn synthetic(dies: usize, samples: usize, slope_spread: f64, seed: u64) -> Vec<Observation> {
        let mut rng = ChaCha8Rng::seed_from_u64(seed);
        let unit = Normal::new(0.0, 1.0).unwrap();
        let mut out = Vec::new();
        for die in 1..=dies {
            let slope = 20.0 + slope_spread * unit.sample(&mut rng);
            for depth in DEPTHS {
                for sample in 0..samples {
                    let noise = 0.4 * (depth as f64).sqrt() * unit.sample(&mut rng);
                    out.push(Observation { die, depth, sample, delay: 5.0 + slope * depth as f64 + noise });
                }
            }
        }
        out
    }

    fn term(lower: f64, upper: f64) -> Term {
        Term { name: "depth".into(), estimate: 0.5 * (lower + upper), std_error: 1.0, t_ratio: 1.0, p_value: 0.5, lower, upper }
    }

    #[test]
    fn containment_ends_included() {
        let pooled = term(1.0, 2.0);
        assert!(contains(&pooled, &term(1.0, 2.0)));
        assert!(contains(&pooled, &term(1.2, 1.8)));
        assert!(!contains(&pooled, &term(0.999, 1.8)));
        assert!(!contains(&pooled, &term(1.2, 2.001)));
        // both orders: the narrower holds nothing wider
        assert!(!contains(&term(1.2, 1.8), &pooled));
        assert!(covers(&term(1.0, 2.0), 1.0));
        assert!(covers(&term(1.0, 2.0), 2.0));
        assert!(!covers(&term(1.0, 2.0), 2.0 + 1e-12));
        assert!(!covers(&term(1.0, 2.0), 1.0 - 1e-12));
    }

    /// The counts on fits built to sit on, inside and past the pooled interval.
    #[test]
    fn counts_on_interval_ends() {
        let observations = synthetic(4, 20, 0.0, 5);
        let mut analysis = analyse(&observations, 4, &DEPTHS, 20).unwrap();
        let pooled = slope(&analysis.pooled).clone();
        let set = |fit: &mut Fit, lower: f64, upper: f64| {
            fit.terms[1].lower = lower;
            fit.terms[1].upper = upper;
        };
        set(&mut analysis.dies[0], pooled.lower, pooled.upper);
        set(&mut analysis.dies[1], pooled.lower - 1e-9, pooled.estimate);
        set(&mut analysis.dies[2], pooled.estimate, pooled.upper + 1e-9);
        set(&mut analysis.dies[3], pooled.estimate + 1e-9, pooled.upper);
        let contained = analysis.dies.iter().filter(|f| contains(&pooled, slope(f))).count();
        let covering = analysis.dies.iter().filter(|f| covers(slope(f), pooled.estimate)).count();
        assert_eq!(contained, 2);
        assert_eq!(covering, 3);
    }

    /// With no die-to-die slope, the interaction is not significant, the
    /// variance interval holds zero, and most die intervals hold the pooled slope.
    #[test]
    fn common_slope() {
        let analysis = analyse(&synthetic(17, 50, 0.0, 11), 17, &DEPTHS, 50).unwrap();
        assert!(analysis.interaction.p_value > 0.01, "{:?}", analysis.interaction);
        assert_eq!(analysis.variance.lower, 0.0);
        assert!(analysis.covering >= 14, "{}", analysis.covering);
        assert_eq!((analysis.interaction.numerator, analysis.interaction.denominator), (16, 17 * 200 - 34));
    }

    /// A die-to-die slope spread of 0.3 ps is found, inside its interval, and
    /// the interaction F equals the slopes' variance ratio.
    #[test]
    fn slope_spread_recovered() {
        let analysis = analyse(&synthetic(17, 50, 0.3, 13), 17, &DEPTHS, 50).unwrap();
        let variance = analysis.variance;
        assert!(analysis.interaction.p_value < 1e-6);
        assert!(variance.lower < 0.09 && 0.09 < variance.upper, "{variance:?}");
        assert!((analysis.interaction.f - variance.ratio).abs() < 1e-9 * variance.ratio, "{} {}", analysis.interaction.f, variance.ratio);
        // a factor of 2 in the spread sits outside
        assert!(variance.upper < 0.36, "{variance:?}");
        assert!(analysis.contained <= 2);
    }

    /// Hand calculation: slopes 1, 2, 3 have variance 1; with σ² = 2 and Sxx = 4
    /// within is 0.5, so the estimate is 0.5 and the ratio 2.
    #[test]
    fn slope_variance_by_hand() {
        let found = slope_variance(&[1.0, 3.0, 2.0], 4.0, 2.0, 100).unwrap();
        assert!((found.within - 0.5).abs() < 1e-12);
        assert!((found.ratio - 2.0).abs() < 1e-12);
        assert!((found.estimate - 0.5).abs() < 1e-12);
        let high = stats::f_quantile(0.975, 2, 100).unwrap();
        let low = stats::f_quantile(0.025, 2, 100).unwrap();
        assert!((found.lower - ((2.0 / high - 1.0) * 0.5).max(0.0)).abs() < 1e-12);
        assert!((found.upper - (2.0 / low - 1.0) * 0.5).abs() < 1e-12);
        assert!(slope_variance(&[1.0], 4.0, 2.0, 100).is_err());
        assert!(slope_variance(&[1.0, f64::NAN], 4.0, 2.0, 100).is_err());
        assert!(slope_variance(&[1.0, 2.0], 0.0, 2.0, 100).is_err());
    }

    #[test]
    fn failed_or_missing_sample_fails() {
        let observations = synthetic(3, 5, 0.1, 3);
        assert!(check_design(&observations, 3, &DEPTHS, 5).is_ok());
        let mut missing = observations.clone();
        missing.retain(|o| !(o.die == 2 && o.depth == 4 && o.sample == 3));
        let error = analyse(&missing, 3, &DEPTHS, 5).unwrap_err().to_string();
        assert!(error.contains("die 2 depth 4 sample 3 is missing"), "{error}");
        let mut failed = observations.clone();
        failed[7].delay = f64::NAN;
        assert!(analyse(&failed, 3, &DEPTHS, 5).unwrap_err().to_string().contains("delay NaN"));
        let mut twice = observations.clone();
        twice.push(observations[0]);
        assert!(analyse(&twice, 3, &DEPTHS, 5).unwrap_err().to_string().contains("2 times"));
        let mut extra = observations.clone();
        extra.push(Observation { die: 4, ..observations[0] });
        assert!(analyse(&extra, 3, &DEPTHS, 5).is_err());
    }

    /// Die 1 holds 1, 3 and die 2 holds 10, 14 at depth 2: squares 2 and 8 on
    /// 2 degrees of freedom, so sqrt(5).
    #[test]
    fn local_spread_by_hand() {
        let at = |die, sample, delay| Observation { die, depth: 2, sample, delay };
        let observations = [at(1, 0, 1.0), at(1, 1, 3.0), at(2, 0, 10.0), at(2, 1, 14.0)];
        assert!((local_spread(&observations, 2, 2).unwrap() - 5f64.sqrt()).abs() < 1e-12);
        assert!(local_spread(&observations, 2, 4).is_err());
        assert!(local_spread(&observations[..3], 2, 2).is_err());
    }

    /// The reading follows the figures either way.
    #[test]
    fn reading_either_way() {
        let common = reading(&analyse(&synthetic(17, 50, 0.0, 11), 17, &DEPTHS, 50).unwrap()).join(" ");
        assert!(common.contains("do not differ beyond their local spread"), "{common}");
        let spread = reading(&analyse(&synthetic(17, 50, 0.3, 13), 17, &DEPTHS, 50).unwrap()).join(" ");
        assert!(spread.contains("differ by more than their local spread") && spread.contains("belongs to the corner"), "{spread}");
        assert!(spread.contains("(the study found 16 of 17)"));
    }

    #[test]
    fn one_depth_is_singular() {
        let observations: Vec<Observation> = synthetic(3, 5, 0.1, 3).into_iter().filter(|o| o.depth == 4).collect();
        let error = format!("{:#}", fit_line(&observations).unwrap_err());
        assert!(error.contains("singular") && error.contains("depth"), "{error}");
        assert!(analyse(&observations, 3, &[4], 5).is_err());
    }

    #[test]
    fn printed_values_must_match() {
        let die = vec![("sw_polycd".to_string(), -9.4e-10), ("sw_activecd".to_string(), 2.5e-9)];
        assert!(same_values(&die, &die).is_ok());
        let mut moved = die.clone();
        moved[1].1 *= 1.0 + 1e-9;
        assert!(same_values(&moved, &die).is_err());
        assert!(same_values(&die[..1], &die).is_err());
        let swapped = vec![die[1].clone(), die[0].clone()];
        assert!(same_values(&swapped, &die).is_err());
    }
}
