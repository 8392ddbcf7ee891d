// ---------------------------------------------------------------------------
// variation/reference.rs : reference dies of the global-only cell
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};
use rayon::prelude::*;

use super::dies::same_values;
use super::factorial::{Figure, What, FAMILY_LEVEL};
use crate::bench::Switches;
use crate::chain::parameter_prints;
use crate::char::{CellResult, Job, Point};
use crate::deck::{self, Template};
use crate::kit::{self, process};
use crate::sigma::{Mismatch, Sampler, Settings};
use crate::spice::Runner;
use crate::stats;

// ---------------------------------------------------------------------------
// Reference dies
// ---------------------------------------------------------------------------

/// Study name that enters the deck seeds.
pub const STUDY: &str = "reference";
/// Template of a die's draw deck.
pub const TEMPLATE: &str = "process.sp";

/// One reference die: its process terms as drawn and the file they are frozen into.
#[derive(Clone, Debug)]
pub struct ReferenceDie {
    /// From 1.
    pub number: usize,
    pub seed: u64,
    pub values: Vec<(String, f64)>,
    pub file: PathBuf,
}

/// Draws reference dies into frozen parameter files. The draw deck reads the
/// kit's own FET parameter file with the process switch on, and prints each
/// process term once, so each term is drawn once there and the deck never
/// passes through the include set that the factorial's decks take.
pub struct Draws<'a> {
    pub runner: &'a Runner,
    pub template: Template,
    /// The section's `.param` lines.
    pub params: &'a [(String, String)],
    pub kit_file: PathBuf,
    kit_text: String,
    pub terms: Vec<String>,
    pub seed: u64,
    pub folder: PathBuf,
}

impl<'a> Draws<'a> {
    pub fn new(runner: &'a Runner, templates: &Path, params: &'a [(String, String)], kit_file: &Path, seed: u64, folder: &Path) -> Result<Draws<'a>> {
        let template = Template::load(templates, TEMPLATE)?;
        let kit_text = std::fs::read_to_string(kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
        let terms = process::terms(&kit_text).with_context(|| kit_file.display().to_string())?;
        std::fs::create_dir_all(folder)?;
        let folder = std::fs::canonicalize(folder)?;
        Ok(Draws { runner, template, params, kit_file: kit_file.to_path_buf(), kit_text, terms, seed, folder })
    }

    /// The seed of die `number`, the same for every cell.
    pub fn die_seed(&self, number: usize) -> u64 {
        deck::seed(self.seed, STUDY, &format!("die{number}"), "-", 0)
    }

    /// The draw deck of die `number` and the names it prints.
    pub fn deck(&self, number: usize) -> Result<(String, Vec<String>)> {
        let mut models = kit::switch_lines(self.params, 1, 0)?;
        models += &format!(".include \"{}\"\n", self.kit_file.display());
        let (parameters, prints, names) = parameter_prints(&self.terms);
        let values = BTreeMap::from([
            ("die", number.to_string()),
            ("seed", self.die_seed(number).to_string()),
            ("models", models),
            ("parameters", parameters),
            ("prints", prints),
        ]);
        Ok((self.template.fill(&values)?, names))
    }

    /// Draws die `number`, freezes it into its own parameter file and reads the file back.
    pub fn draw(&self, number: usize) -> Result<ReferenceDie> {
        let (text, names) = self.deck(number)?;
        let outcome = self.runner.run(&text, std::slice::from_ref(&self.kit_file), &names).with_context(|| format!("reference die {number} draw"))?;
        let values = self
            .terms
            .iter()
            .zip(&names)
            .map(|(term, name)| Ok((term.clone(), outcome.get(name)?)))
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("reference die {number} draw"))?;
        let folder = self.folder.join(format!("die{number}"));
        std::fs::create_dir_all(&folder)?;
        let name = self.kit_file.file_name().ok_or_else(|| anyhow!("{} has no file name", self.kit_file.display()))?;
        let file = folder.join(name);
        std::fs::write(&file, process::freeze(&self.kit_text, &self.kit_file, &values)?)?;
        let die = ReferenceDie { number, seed: self.die_seed(number), values, file };
        self.check_file(&die)?;
        Ok(die)
    }

    /// A die's file must read back the values the die drew.
    pub fn check_file(&self, die: &ReferenceDie) -> Result<()> {
        let frozen = process::read_die_file(&die.file, &self.terms).with_context(|| format!("reference die {}", die.number))?;
        same_values(&frozen, &die.values).with_context(|| format!("reference die {}: the file reads back other values than were drawn", die.number))
    }

    /// Dies 1 to `count`; any die whose draw fails fails the run.
    pub fn draw_all(&self, count: usize) -> Result<Vec<ReferenceDie>> {
        ensure!(count >= 2, "{count} reference dies; a variance needs two");
        (1..=count).into_par_iter().map(|number| self.draw(number)).collect()
    }
}

/// The figures of one cell on every reference die, ps, in the order of `figures`.
pub fn run_cell(job: &Job, nominal: &CellResult, mismatch: &Mismatch, settings: &Settings, figures: &[Figure], dies: &[ReferenceDie]) -> Result<Vec<Vec<f64>>> {
    ensure!(!figures.is_empty(), "{}: no figures to hold to the reference dies", job.cell.name);
    let targets: Vec<(Point, What)> = figures.iter().map(|f| (f.point.clone(), f.what)).collect();
    run_points(job, nominal, mismatch, settings, &targets, dies)
}

/// Delay or transition at each point on every reference die, ps. Each die is
/// one deck of the cell with both switches off on the die's file.
pub fn run_points(job: &Job, nominal: &CellResult, mismatch: &Mismatch, settings: &Settings, targets: &[(Point, What)], dies: &[ReferenceDie]) -> Result<Vec<Vec<f64>>> {
    for (k, die) in dies.iter().enumerate() {
        ensure!(die.number == k + 1, "reference die {} stands at place {}", die.number, k + 1);
    }
    let files: Vec<PathBuf> = dies.iter().map(|d| d.file.clone()).collect();
    let sampler = Sampler::new(job, nominal, mismatch, settings, Switches::OFF).in_study(STUDY, "-").with_dies(files);
    let mut points = Vec::new();
    for (point, _) in targets {
        if !points.contains(point) {
            points.push(point.clone());
        }
    }
    sampler.run(&points, 0..dies.len()).with_context(|| format!("{} on the reference dies", job.cell.name))?;
    let slew_derate = job.shipped.thresholds.slew_derate;
    targets
        .iter()
        .map(|(point, what)| {
            dies.iter()
                .enumerate()
                .map(|(k, die)| {
                    let measure = sampler.series(point, k..k + 1).with_context(|| format!("{} on reference die {}", job.cell.name, die.number))?[0];
                    Ok(what.picoseconds(&measure, slew_derate))
                })
                .collect()
        })
        .collect()
}

// ---------------------------------------------------------------------------
// F test of two variances
// ---------------------------------------------------------------------------

/// Sample variance, n - 1 in the denominator.
pub fn sample_variance(values: &[f64]) -> Result<f64> {
    ensure!(values.len() >= 2, "{} values; a variance needs two", values.len());
    if let Some(k) = values.iter().position(|v| !v.is_finite()) {
        bail!("value {k} is {}", values[k]);
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    Ok(values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (count - 1.0))
}

/// Bounds of the variance ratio of `count` two-sided F tests held together at
/// FAMILY_LEVEL (Bonferroni), on `numerator` and `denominator` degrees of freedom.
pub fn f_bounds(count: usize, numerator: usize, denominator: usize) -> Result<(f64, f64)> {
    ensure!(count > 0, "no comparisons");
    let tail = (1.0 - FAMILY_LEVEL) / (2.0 * count as f64);
    Ok((stats::f_quantile(tail, numerator, denominator)?, stats::f_quantile(1.0 - tail, numerator, denominator)?))
}

/// The G+L- replicates of one figure against the reference dies.
#[derive(Clone, Debug)]
pub struct Comparison {
    pub label: String,
    /// Sample variance, ps², and the count it is taken over.
    pub factorial: (f64, usize),
    pub reference: (f64, usize),
    /// Factorial variance over reference variance.
    pub ratio: f64,
    pub lower: f64,
    pub upper: f64,
}

impl Comparison {
    pub fn passes(&self) -> bool {
        self.ratio.is_finite() && self.lower <= self.ratio && self.ratio <= self.upper
    }
}

/// Each figure's G+L- replicates against its values on the reference dies,
/// every F test bounded at FAMILY_LEVEL over all of them together.
pub fn compare(pairs: &[(String, Vec<f64>, Vec<f64>)]) -> Result<Vec<Comparison>> {
    ensure!(!pairs.is_empty(), "no figures to compare with the reference dies");
    let mut found = Vec::new();
    for (label, factorial, reference) in pairs {
        let numerator = sample_variance(factorial).with_context(|| format!("{label}: G+L- replicates"))?;
        let denominator = sample_variance(reference).with_context(|| format!("{label}: reference dies"))?;
        ensure!(denominator > 0.0, "{label}: the reference dies do not vary");
        let (lower, upper) = f_bounds(pairs.len(), factorial.len() - 1, reference.len() - 1)?;
        found.push(Comparison {
            label: label.clone(),
            factorial: (numerator, factorial.len()),
            reference: (denominator, reference.len()),
            ratio: numerator / denominator,
            lower,
            upper,
        });
    }
    Ok(found)
}

/// Every figure of the run held to the reference dies, and the dies themselves.
pub struct Held {
    pub dies: usize,
    pub seed: u64,
    pub comparisons: Vec<Comparison>,
    /// Draw decks and cell decks, ngspice cpu-seconds.
    pub cpu_seconds: f64,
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

    fn draws(sigma: f64, count: usize, seed: u64) -> Vec<f64> {
        let mut rng = ChaCha8Rng::seed_from_u64(seed);
        let unit = Normal::new(0.0, 1.0).unwrap();
        (0..count).map(|_| 80.0 + sigma * unit.sample(&mut rng)).collect()
    }

    /// F(2, d) has the closed form d/2 ((1 - p)^(-2/d) - 1): at d = 10 and
    /// p = 0.975, 5 (0.025^-0.2 - 1) = 5.4564, the printed table's 5.46.
    #[test]
    fn f_quantile_by_hand() {
        let (lower, upper) = f_bounds(1, 2, 10).unwrap();
        let by_hand = 5.0 * (0.025f64.powf(-0.2) - 1.0);
        assert!((upper - by_hand).abs() < 1e-9, "{upper} {by_hand}");
        assert!((upper - 5.4564).abs() < 1e-4);
        // lower tail: d/2 ((0.975)^(-2/d) - 1)
        let low_by_hand = 5.0 * (0.975f64.powf(-0.2) - 1.0);
        assert!((lower - low_by_hand).abs() < 1e-9, "{lower} {low_by_hand}");
        // four tests together widen the bounds, each tail at 0.05 / 8
        let (wide_lower, wide_upper) = f_bounds(4, 2, 10).unwrap();
        assert!((wide_upper - 5.0 * ((0.05f64 / 8.0).powf(-0.2) - 1.0)).abs() < 1e-9);
        assert!(wide_lower < lower && wide_upper > upper);
        assert!(f_bounds(0, 2, 10).is_err());
    }

    #[test]
    fn variance_by_hand() {
        // mean 2.5, squares 2.25 0.25 0.25 2.25, sum 5 over 3
        assert!((sample_variance(&[1.0, 2.0, 3.0, 4.0]).unwrap() - 5.0 / 3.0).abs() < 1e-12);
        assert!(sample_variance(&[1.0]).is_err());
        assert!(sample_variance(&[1.0, f64::NAN]).is_err());
    }

    /// Ratios just inside and just past each bound, the larger variance on either side.
    #[test]
    fn bounds_just_past_each_end() {
        // two values at -x and x have variance 2 x²
        let unit = 0.5f64.sqrt();
        let reference = vec![-unit, unit];
        let (lower, upper) = f_bounds(1, 1, 1).unwrap();
        let case = |ratio: f64| {
            let half = (ratio / 2.0).sqrt();
            compare(&[("x".into(), vec![-half, half], reference.clone())]).unwrap().remove(0)
        };
        assert!(case(upper * 0.999).passes());
        assert!(!case(upper * 1.001).passes());
        assert!(case(lower * 1.001).passes());
        assert!(!case(lower * 0.999).passes());
        assert!((case(3.0).ratio - 3.0).abs() < 1e-12);
    }

    /// A doubled global sigma and per-device draws (about 0.4 of a die's
    /// sigma at clkinvkapwr_4) each fail against the same reference, in
    /// either order of the two variances.
    #[test]
    fn doubled_and_per_device_fail() {
        let reference = draws(2.2, 200, 1);
        let sound = compare(&[("sound".into(), draws(2.2, 50, 2), reference.clone())]).unwrap();
        assert!(sound[0].passes(), "{:?}", sound[0]);
        let doubled = compare(&[("doubled".into(), draws(4.4, 50, 2), reference.clone())]).unwrap();
        assert!(!doubled[0].passes() && doubled[0].ratio > doubled[0].upper, "{:?}", doubled[0]);
        let per_device = compare(&[("per device".into(), draws(0.9, 50, 2), reference.clone())]).unwrap();
        assert!(!per_device[0].passes() && per_device[0].ratio < per_device[0].lower, "{:?}", per_device[0]);
        // the two samples swapped give the inverse ratio on swapped freedoms
        let swapped = compare(&[("swapped".into(), reference.clone(), draws(4.4, 50, 2))]).unwrap();
        assert!(!swapped[0].passes() && swapped[0].ratio < swapped[0].lower, "{:?}", swapped[0]);
    }

    #[test]
    fn garbled_input_fails() {
        assert!(compare(&[]).is_err());
        assert!(compare(&[("flat".into(), vec![1.0, 2.0], vec![3.0, 3.0])]).is_err());
        assert!(compare(&[("short".into(), vec![1.0], vec![3.0, 4.0])]).is_err());
        assert!(compare(&[("nan".into(), vec![1.0, 2.0], vec![3.0, f64::NAN])]).is_err());
    }
}
