// ---------------------------------------------------------------------------
// check/distance.rs : far and reference dies against the distance derates
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};
use nalgebra::{DMatrix, DVector};
use rand::SeedableRng;
use rand_chacha::ChaCha8Rng;
use rand_distr::{Distribution, StandardNormal};
use rayon::prelude::*;
use statrs::distribution::{ContinuousCDF, Normal};

use super::aocv::{cell_draws, chain_variables, edge, CellDraws};
use super::draws::Table as DrawTable;
use super::library::{self, Derates};
use super::regression::{self, Variable, FAMILY_CONFIDENCE};
use super::mismatch_section;
use crate::bench::{self, Setup, Switches, Window};
use crate::chain::{self, Chain};
use crate::char;
use crate::deck;
use crate::kit;

/// Study names that enter the draw and deck seeds.
pub const STUDY: &str = "distance-check";
pub const FAR_STUDY: &str = "distance-check-far";
pub const REFERENCE_STUDY: &str = "distance-check-reference";
pub const SIGMAS: f64 = 3.0;
/// Smallest correlation between a varying term's printed values and its
/// draws that shows the die file was read.
pub const APPLIED: f64 = 0.99;
/// Factors of the planted spatial variances.
pub const PLANTED: [f64; 2] = [2.0, 0.5];

// ---------------------------------------------------------------------------
// Spatial model
// ---------------------------------------------------------------------------

/// Correlation of the process terms of two points `distance` um apart: 1 at
/// the same point, down in a straight line to `baseline` at `length`, flat past it.
pub fn correlation(distance: f64, length: f64, baseline: f64) -> f64 {
    if distance >= length {
        baseline
    } else {
        1.0 - (1.0 - baseline) * distance / length
    }
}

/// Standard normal draws of every process term of a reference die and a far
/// die, jointly normal with correlation `rho` term by term.
pub fn draw_pair(seed: u64, terms: usize, rho: f64) -> (Vec<f64>, Vec<f64>) {
    let mut random = ChaCha8Rng::seed_from_u64(seed);
    let mut reference = Vec::with_capacity(terms);
    let mut far = Vec::with_capacity(terms);
    let apart = (1.0 - rho * rho).max(0.0).sqrt();
    for _ in 0..terms {
        let a: f64 = StandardNormal.sample(&mut random);
        let b: f64 = StandardNormal.sample(&mut random);
        reference.push(a);
        far.push(rho * a + apart * b);
    }
    (reference, far)
}

// ---------------------------------------------------------------------------
// Die files
// ---------------------------------------------------------------------------

/// Names of the process terms: every `.param` line that holds the process switch.
pub fn process_terms(text: &str) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if !line.to_ascii_lowercase().contains("mc_pr_switch") {
            continue;
        }
        let trimmed = line.trim_start();
        ensure!(trimmed.len() > 6 && trimmed[..6].eq_ignore_ascii_case(".param"), "line {}: the process switch outside a .param line", number + 1);
        let (name, _) = trimmed[6..].split_once('=').ok_or_else(|| anyhow!("line {}: a .param without '='", number + 1))?;
        names.push(name.trim().to_string());
    }
    ensure!(!names.is_empty(), "no process term");
    Ok(names)
}

/// One term's line with its draw fixed at `draw` standard deviations: the
/// process switch taken out, AGAUSS(a,b,n) written a+b/n*draw and
/// GAUSS(a,b,n) written a*(1+b/n*draw), as ngspice draws them.
pub fn fixed_line(line: &str, draw: f64) -> Result<String> {
    let lower = line.to_ascii_lowercase();
    let switch = lower.find("mc_pr_switch*").ok_or_else(|| anyhow!("no 'MC_PR_SWITCH*' in '{line}'"))?;
    let line = format!("{}{}", &line[..switch], &line[switch + "mc_pr_switch*".len()..]);
    ensure!(!line.to_ascii_lowercase().contains("mc_pr_switch"), "the process switch twice in '{line}'");

    // the one random call
    let lower = line.to_ascii_lowercase();
    let mut calls = Vec::new();
    for name in ["agauss", "gauss"] {
        let mut from = 0;
        while let Some(found) = lower[from..].find(name) {
            let start = from + found;
            let before = lower[..start].chars().last();
            let after = lower[start + name.len()..].trim_start();
            if !before.is_some_and(|c| c.is_ascii_alphanumeric() || c == '_') && after.starts_with('(') {
                calls.push((start, name));
            }
            from = start + name.len();
        }
    }
    let [(start, name)] = calls.as_slice() else {
        bail!("{} random calls in '{line}', one expected", calls.len());
    };
    let open = start + line[*start..].find('(').expect("checked above");
    let mut depth = 0usize;
    let mut close = None;
    let mut commas = Vec::new();
    for (k, c) in line[open..].char_indices() {
        match c {
            '(' => depth += 1,
            ')' => {
                depth -= 1;
                if depth == 0 {
                    close = Some(open + k);
                    break;
                }
            }
            ',' if depth == 1 => commas.push(open + k),
            _ => {}
        }
    }
    let close = close.ok_or_else(|| anyhow!("unclosed call in '{line}'"))?;
    let [first, second] = commas.as_slice() else {
        bail!("a random call without three arguments in '{line}'");
    };
    let (a, b, n) = (line[open + 1..*first].trim(), line[first + 1..*second].trim(), line[second + 1..close].trim());
    ensure!(!a.is_empty() && !b.is_empty() && !n.is_empty(), "an empty argument in '{line}'");
    let fixed = match *name {
        "agauss" => format!("(({a})+({b})/({n})*({draw:e}))"),
        _ => format!("(({a})*(1+({b})/({n})*({draw:e})))"),
    };
    let line = format!("{}{fixed}{}", &line[..*start], &line[close + 1..]);

    // one braced expression, because numparam reads no bare sum after a brace
    let (name, value) = line.split_once('=').ok_or_else(|| anyhow!("no '=' in '{line}'"))?;
    let value: String = value.chars().filter(|c| *c != '{' && *c != '}').collect();
    Ok(format!("{name}= {{{}}}", value.trim()))
}

/// The kit's FET parameter file with each process term's draw fixed.
pub fn die_text(text: &str, draws: &[f64], label: &str) -> Result<String> {
    let terms = process_terms(text)?;
    ensure!(draws.len() == terms.len(), "{} draws for {} process terms", draws.len(), terms.len());
    let mut out = format!("* {label}: each process term at a fixed draw\n");
    let mut next = draws.iter();
    for line in text.lines() {
        if line.to_ascii_lowercase().contains("mc_pr_switch") {
            let draw = next.next().expect("counted above");
            out += &fixed_line(line, *draw)?;
        } else {
            out += line;
        }
        out.push('\n');
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Regression on correlated regressors
// ---------------------------------------------------------------------------

/// Variance of a figure from its least-squares fit on regressors whose
/// population covariance is known, with the delta-method spread.
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub variance: f64,
    pub spread: f64,
    pub residual_variance: f64,
    pub r_squared: f64,
}

/// Fits `y` on the columns with an intercept. The variance is b'Pb less its
/// bias from the fitted slopes (the residual variance times the trace of P
/// times the slope block of the inverse normal matrix) plus the residual
/// variance, where P is the regressors' population covariance.
pub fn correlated_fit(y: &[f64], columns: &[Vec<f64>], covariance: &DMatrix<f64>) -> Result<Spread> {
    let n = y.len();
    let k = columns.len();
    ensure!(covariance.nrows() == k && covariance.ncols() == k, "a covariance of {}x{} for {k} regressors", covariance.nrows(), covariance.ncols());
    ensure!(n >= regression::SAMPLES_PER_REGRESSOR * k && n >= k + 2, "{n} samples for {k} regressors, fewer than {} a regressor", regression::SAMPLES_PER_REGRESSOR);
    ensure!(y.iter().all(|v| v.is_finite()), "a figure is not finite");
    for (j, column) in columns.iter().enumerate() {
        ensure!(column.len() == n, "regressor {j} has {} samples for {n} figures", column.len());
        ensure!(column.iter().all(|v| v.is_finite()), "regressor {j} holds a value that is not finite");
        let mean = column.iter().sum::<f64>() / n as f64;
        ensure!(column.iter().any(|v| (v - mean).abs() > 1e-12 * mean.abs().max(1.0)), "regressor {j} does not vary");
    }
    let mean_y = y.iter().sum::<f64>() / n as f64;
    let total: f64 = y.iter().map(|v| (v - mean_y).powi(2)).sum();
    ensure!(total > 0.0, "the figure does not vary over the samples");

    let x = DMatrix::from_fn(n, k + 1, |row, col| if col == 0 { 1.0 } else { columns[col - 1][row] });
    let normal = x.transpose() * &x;
    let scale = DVector::from_fn(k + 1, |j, _| 1.0 / normal[(j, j)].sqrt());
    let correlation = DMatrix::from_fn(k + 1, k + 1, |i, j| normal[(i, j)] * scale[i] * scale[j]);
    let eigenvalues = correlation.symmetric_eigenvalues();
    ensure!(eigenvalues.min() > regression::COLLINEAR * eigenvalues.max(), "the regressors are collinear");
    let inverse = normal.cholesky().ok_or_else(|| anyhow!("the regressors are collinear"))?.inverse();
    let beta = &inverse * (x.transpose() * DVector::from_column_slice(y));
    let residuals = DVector::from_column_slice(y) - &x * &beta;
    let rss = residuals.norm_squared();
    let freedom = (n - k - 1) as f64;
    let residual_variance = rss / freedom;

    let slopes = beta.rows(1, k).into_owned();
    let block = inverse.view((1, 1), (k, k)).into_owned();
    let quadratic = (slopes.transpose() * covariance * &slopes)[(0, 0)];
    let bias = residual_variance * (covariance * &block).trace();
    let variance = quadratic - bias + residual_variance;
    ensure!(variance.is_finite() && variance > 0.0, "regression variance {variance:.4e} is not a variance");
    let gradient = covariance * &slopes;
    let slope_term = 4.0 * residual_variance * (gradient.transpose() * &block * &gradient)[(0, 0)];
    let spread = (slope_term + 2.0 * residual_variance.powi(2) / freedom).sqrt();
    Ok(Spread { variance, spread, residual_variance, r_squared: 1.0 - rss / total })
}

/// Population covariance of the far and reference draws of `terms` terms
/// (far first, then reference), followed by `independent` unit regressors.
pub fn pair_covariance(terms: usize, rho: f64, independent: usize) -> DMatrix<f64> {
    let size = 2 * terms + independent;
    DMatrix::from_fn(size, size, |i, j| {
        if i == j {
            1.0
        } else if i < 2 * terms && j < 2 * terms && i % terms == j % terms {
            rho
        } else {
            0.0
        }
    })
}

// ---------------------------------------------------------------------------
// The product's process fits
// ---------------------------------------------------------------------------

/// One launching edge's process sigma line, local mean line and local
/// variance line, ps and ps², with the variances of their coefficients.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ProcessLine {
    pub launch_rise: bool,
    pub g0: f64,
    pub g1: f64,
    pub g0_variance: f64,
    pub g1_variance: f64,
    pub covariance: f64,
    pub m0: f64,
    pub m1: f64,
    pub v0: f64,
    pub v1: f64,
    pub v0_variance: f64,
    pub v1_variance: f64,
    pub v_covariance: f64,
}

impl ProcessLine {
    /// g_N and its standard error.
    pub fn sigma_at(&self, depth: f64) -> (f64, f64) {
        let variance = self.g0_variance + 2.0 * depth * self.covariance + depth * depth * self.g1_variance;
        (self.g0 + depth * self.g1, variance.max(0.0).sqrt())
    }

    pub fn mean_at(&self, depth: f64) -> f64 {
        self.m0 + depth * self.m1
    }

    /// The local variance var_N and its standard error.
    pub fn variance_at(&self, depth: f64) -> (f64, f64) {
        let variance = self.v0_variance + 2.0 * depth * self.v_covariance + depth * depth * self.v1_variance;
        (self.v0 + depth * self.v1, variance.max(0.0).sqrt())
    }
}

pub const PROCESS_COLUMNS: [&str; 15] = [
    "cell", "launch", "g0_ps", "g1_ps", "g0_variance", "g1_variance", "covariance", "scale", "m0_ps", "m1_ps", "v0_ps2", "v1_ps2", "v0_variance", "v1_variance", "v_covariance",
];

/// What the product's own fits say of its table's rise in (late - 1)²/9
/// from distance 0 to D at depth N: the launching edge that sets the derate
/// at D, the part of the rise that is not that edge's spatial term (the two
/// edges' local difference where another edge sets the derate at distance
/// 0, else nothing), and the spread of the rest, from its g_N and, where
/// the edges part, both edges' local variances.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ProductShare {
    pub far_launch_rise: bool,
    pub local_difference: f64,
    pub spread: f64,
}

pub fn product_share(lines: &[ProcessLine], depth: f64, rho: f64) -> Result<ProductShare> {
    ensure!(!lines.is_empty(), "no process fits");
    let share = 2.0 * (1.0 - rho);
    let mut far: Option<(f64, &ProcessLine)> = None;
    let mut near: Option<(f64, &ProcessLine)> = None;
    for line in lines {
        let mean = line.mean_at(depth);
        let (variance, _) = line.variance_at(depth);
        let (g, _) = line.sigma_at(depth);
        ensure!(mean > 0.0, "the product's mean at depth {depth} is {mean} ps");
        let total = (variance + share * g * g) / (mean * mean);
        let local = variance / (mean * mean);
        if far.is_none_or(|(value, _)| total > value) {
            far = Some((total, line));
        }
        if near.is_none_or(|(value, _)| local > value) {
            near = Some((local, line));
        }
    }
    let ((_, far), (_, near)) = (far.expect("lines not empty"), near.expect("lines not empty"));
    let square = |line: &ProcessLine| line.mean_at(depth).powi(2);
    let (g, g_error) = far.sigma_at(depth);
    let mut variance = (share * 2.0 * g * g_error / square(far)).powi(2);
    let mut local_difference = 0.0;
    if far.launch_rise != near.launch_rise {
        local_difference = far.variance_at(depth).0 / square(far) - near.variance_at(depth).0 / square(near);
        variance += (far.variance_at(depth).1 / square(far)).powi(2) + (near.variance_at(depth).1 / square(near)).powi(2);
    }
    Ok(ProductShare { far_launch_rise: far.launch_rise, local_difference, spread: variance.sqrt() })
}

/// The product's process fit file of one cell: both launching edges.
pub fn parse_process(text: &str, cell: &str) -> Result<Vec<ProcessLine>> {
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let header: Vec<&str> = lines.next().ok_or_else(|| anyhow!("empty file"))?.split('\t').collect();
    ensure!(header == PROCESS_COLUMNS, "columns {header:?}, not {PROCESS_COLUMNS:?}");
    let mut found = Vec::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split('\t').collect();
        ensure!(fields.len() == PROCESS_COLUMNS.len(), "row {}: {} fields", number + 1, fields.len());
        ensure!(fields[0] == cell, "row {}: cell {}, not {cell}", number + 1, fields[0]);
        let launch_rise = match fields[1] {
            "rise" => true,
            "fall" => false,
            other => bail!("row {}: launch '{other}'", number + 1),
        };
        let numbers = fields[2..]
            .iter()
            .map(|f| f.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| anyhow!("row {}: '{f}' is not a number", number + 1)))
            .collect::<Result<Vec<f64>>>()?;
        ensure!(!found.iter().any(|l: &ProcessLine| l.launch_rise == launch_rise), "row {}: the {} launch twice", number + 1, fields[1]);
        found.push(ProcessLine {
            launch_rise,
            g0: numbers[0],
            g1: numbers[1],
            g0_variance: numbers[2],
            g1_variance: numbers[3],
            covariance: numbers[4],
            m0: numbers[6],
            m1: numbers[7],
            v0: numbers[8],
            v1: numbers[9],
            v0_variance: numbers[10],
            v1_variance: numbers[11],
            v_covariance: numbers[12],
        });
    }
    ensure!(found.len() == 2, "{} launching edges, both expected", found.len());
    Ok(found)
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// One launching edge at one point, over the check's samples, ps.
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeFigure {
    pub launch_rise: bool,
    pub samples: usize,
    pub regressors: usize,
    /// Mean of the far die with mismatch, and its standard error.
    pub mean: f64,
    pub mean_spread: f64,
    /// Regression sigma of far with mismatch less reference, and its spread.
    pub sigma: f64,
    pub sigma_spread: f64,
    pub plain: f64,
    /// Regression variance of far without mismatch less reference, ps², with its spread.
    pub spatial: f64,
    pub spatial_spread: f64,
    pub plain_spatial: f64,
    pub r_squared: f64,
}

impl EdgeFigure {
    pub fn ratio(&self) -> f64 {
        SIGMAS * self.sigma / self.mean
    }
}

/// The spatial variance a written late-derate table implies at one depth
/// and distance, for a path of mean `mean`: ((late(N,D) - 1)² - (late(N,0) - 1)²)(mean/3)².
/// Between index points (late - 1)² is interpolated, not late, because the
/// spatial variance is linear in distance up to the correlation length.
/// Interpolating late itself, as STA does for the derate, fell 0.25% short
/// at 1,750 um on synthetic draws near lpflow_clkinvkapwr_4's figures, about
/// the check's own spread where the draws explain the delay closely.
pub fn table_variance(derates: &Derates, depth: f64, distance: f64, mean: f64) -> Result<f64> {
    let square = |v: f64| (v - 1.0).powi(2);
    let (_, far) = derates.interpolate_with(depth, distance, &square)?;
    let (_, near) = derates.interpolate_with(depth, 0.0, &square)?;
    Ok((far - near) * (mean / SIGMAS).powi(2))
}

/// A copy of a written table with its spatial variance times `factor` at every depth and distance.
pub fn planted(derates: &Derates, factor: f64) -> Derates {
    let scale = |rows: &Vec<Vec<f64>>, sign: f64| -> Vec<Vec<f64>> {
        rows.iter()
            .map(|row| {
                let near = (row[0] - 1.0).powi(2);
                row.iter().map(|&v| 1.0 + sign * (near + factor * ((v - 1.0).powi(2) - near)).max(0.0).sqrt()).collect()
            })
            .collect()
    };
    Derates { depths: derates.depths.clone(), distances: derates.distances.clone(), early: scale(&derates.early, -1.0), late: scale(&derates.late, 1.0) }
}

/// The written table against one point's figures.
#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    /// Edge of the derate figure, and of the spatial variance.
    pub launch_rise: bool,
    pub spatial_launch_rise: bool,
    pub reference_late: f64,
    pub reference_early: f64,
    pub written_late: f64,
    pub written_early: f64,
    /// The table's spatial variance and the check's, ps², and the check's bounds.
    pub table_variance: f64,
    pub check_variance: f64,
    pub bounds: (f64, f64),
    /// Planted factor, its table variance, and whether it passed.
    pub planted: Vec<(f64, f64, bool)>,
}

impl Compared {
    pub fn derate_error(&self) -> f64 {
        (self.written_late - self.reference_late).abs().max((self.written_early - self.reference_early).abs())
    }

    pub fn variance_inside(&self) -> bool {
        self.table_variance >= self.bounds.0 && self.table_variance <= self.bounds.1
    }

    /// Every planted table fell outside the bounds.
    pub fn planted_caught(&self) -> bool {
        !self.planted.is_empty() && self.planted.iter().all(|(_, _, passed)| !passed)
    }

    pub fn passes(&self, bar: f64) -> bool {
        self.derate_error() <= bar && self.variance_inside() && self.planted_caught()
    }
}

/// Quantile of the normal distribution that leaves `tail` above it.
pub fn quantile(tail: f64) -> Result<f64> {
    ensure!(tail > 0.0 && tail < 0.5, "tail {tail} is not a tail probability");
    Ok(Normal::new(0.0, 1.0).map_err(|e| anyhow!("{e}"))?.inverse_cdf(1.0 - tail))
}

/// The written table against the point's figures. The derate is held to
/// the edge with the larger 3σ/mean. The spatial variance is that of the
/// edge that sets the table's derate at the point, by the product's own
/// fits: the table's rise in (late - 1)²/9 from distance 0, less the two
/// edges' local difference where another edge sets it at distance 0, is
/// held to that edge's regressed spatial variance over its mean², inside
/// family-wise bounds that combine the check's spread, its mean's, and the
/// product's.
/// Variances are given in ps² at that edge's mean.
pub fn compare(edges: &[EdgeFigure], written: &Derates, lines: &[ProcessLine], (depth, distance): (usize, f64), rho: f64, z: f64) -> Result<Compared> {
    let first = edges.first().ok_or_else(|| anyhow!("no edges"))?;
    let mut chosen = first;
    for candidate in &edges[1..] {
        if candidate.ratio() > chosen.ratio() {
            chosen = candidate;
        }
    }
    let ratio = chosen.ratio();
    ensure!(ratio.is_finite() && ratio > 0.0, "3σ/mean is {ratio}");
    let n = depth as f64;
    let (written_early, written_late) = written.interpolate(n, distance)?;

    // the edge whose spatial term the table carries at the point
    let share = product_share(lines, n, rho)?;
    let own = edges
        .iter()
        .find(|e| e.launch_rise == share.far_launch_rise)
        .ok_or_else(|| anyhow!("no check figures of the {} launch, which sets the table at the point", edge(share.far_launch_rise)))?;
    ensure!(own.spatial.is_finite() && own.spatial_spread.is_finite() && own.mean > 0.0, "the {} launch's spatial variance is {} with spread {}", edge(own.launch_rise), own.spatial, own.spatial_spread);
    let scale = own.mean * own.mean;
    let table = table_variance(written, n, distance, own.mean)? - share.local_difference * scale;

    // the table's figure takes the check's mean, so its standard error spreads it too
    let mean_part = 2.0 * table.abs() * own.mean_spread / own.mean;
    let half = z * (own.spatial_spread.powi(2) + (share.spread * scale).powi(2) + mean_part.powi(2)).sqrt();
    let bounds = (own.spatial - half, own.spatial + half);
    let mut planted_figures = Vec::new();
    for factor in PLANTED {
        let value = table_variance(&planted(written, factor), n, distance, own.mean)? - share.local_difference * scale;
        planted_figures.push((factor, value, value >= bounds.0 && value <= bounds.1));
    }
    Ok(Compared {
        launch_rise: chosen.launch_rise,
        spatial_launch_rise: own.launch_rise,
        reference_late: 1.0 + ratio,
        reference_early: 1.0 - ratio,
        written_late,
        written_early,
        table_variance: table,
        check_variance: own.spatial,
        bounds,
        planted: planted_figures,
    })
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Inputs of one check of the written distance derates.
pub struct Inputs<'a> {
    pub context: &'a Setup,
    pub library_dir: &'a Path,
    /// Folder of the product's process fit files.
    pub aocv_dir: &'a Path,
    pub draws: &'a DrawTable,
    pub samples: usize,
    /// Depth and distance of each point held.
    pub points: Vec<(usize, f64)>,
    pub jobs: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PointFigure {
    pub cell: String,
    pub depth: usize,
    pub distance: f64,
    pub rho: f64,
    pub edges: Vec<Result<EdgeFigure, String>>,
    pub result: Result<Compared, String>,
}

impl PointFigure {
    pub fn passes(&self, bar: f64) -> bool {
        self.result.as_ref().is_ok_and(|c| c.passes(bar))
    }

    pub fn line(&self, bar: f64) -> String {
        let cell = self.cell.trim_start_matches("sky130_fd_sc_hd__");
        match &self.result {
            Ok(c) => format!(
                "{} {cell} depth {} distance {} um: late {:.4} written, {:.4} direct, early {:.4} written, {:.4} direct, error {:.4} of {bar}; \
                 spatial variance {:.4} ps² from the table, {:.4} ({:.4} to {:.4}) direct ({} launch); planted {} ({} launch)",
                if c.passes(bar) { "pass" } else { "MISS" },
                self.depth,
                self.distance,
                c.written_late,
                c.reference_late,
                c.written_early,
                c.reference_early,
                c.derate_error(),
                c.table_variance,
                c.check_variance,
                c.bounds.0,
                c.bounds.1,
                edge(c.spatial_launch_rise),
                c.planted
                    .iter()
                    .map(|(factor, value, passed)| format!("x{factor} {value:.4} {}", if *passed { "PASSED" } else { "caught" }))
                    .collect::<Vec<_>>()
                    .join(", "),
                edge(c.launch_rise)
            ),
            Err(reason) => format!("NO FIGURE {cell} depth {} distance {} um: {reason}", self.depth, self.distance),
        }
    }
}

pub struct Checked {
    pub figures: Vec<PointFigure>,
    /// Normal quantile of the family-wise bounds, and its tail.
    pub z: f64,
    pub tail: f64,
    pub cpu_seconds: Vec<(String, f64)>,
}

pub fn run(inputs: &Inputs) -> Result<Checked> {
    let context = inputs.context;
    ensure!(!inputs.points.is_empty(), "no points to hold");
    let section = mismatch_section(context)?;
    let tail = (1.0 - FAMILY_CONFIDENCE) / (2.0 * (context.cells.len() * inputs.points.len()) as f64);
    let z = quantile(tail)?;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(inputs.jobs).build()?;
    let mut figures = Vec::new();
    let mut cpu_seconds = Vec::new();
    for entry in &context.cells {
        let before = context.runner.stats.lock().unwrap().cpu_seconds;
        match pool.install(|| cell_figures(inputs, entry, &section, z)) {
            Ok(found) => figures.extend(found),
            Err(error) => {
                let reason = format!("{error:#}");
                for &(depth, distance) in &inputs.points {
                    let rho = correlation(distance, context.spec.aocv.correlation_length_um, context.spec.aocv.distance_baseline);
                    figures.push(PointFigure { cell: entry.name.clone(), depth, distance, rho, edges: Vec::new(), result: Err(reason.clone()) });
                }
            }
        }
        cpu_seconds.push((entry.name.clone(), context.runner.stats.lock().unwrap().cpu_seconds - before));
    }
    Ok(Checked { figures, z, tail, cpu_seconds })
}

/// One sample's delays in ps and printed values.
pub struct Sample {
    /// Far die without mismatch, then with, each launching edge in the run order.
    pub far_without: Vec<f64>,
    pub far_with: Vec<f64>,
    pub reference: Vec<f64>,
    pub far_terms: Vec<f64>,
    pub reference_terms: Vec<f64>,
    /// Mismatch variables before the reset (switch off) and after it (on).
    pub before: Vec<f64>,
    pub after: Vec<f64>,
    pub far_draws: Vec<f64>,
    pub reference_draws: Vec<f64>,
}

/// Model text with the mismatch switch off and the FET parameter file
/// replaced by a die file.
pub fn die_models(own: &bench::Models, kit_file: &Path, die: &Path) -> Result<bench::Models> {
    let include = format!(".include \"{}\"\n", kit_file.display());
    ensure!(own.text.matches(&include).count() == 1, "the model lines include {} other than once", kit_file.display());
    let on = ".param MC_MM_SWITCH=1\n";
    ensure!(own.text.matches(on).count() == 1, "the model lines do not switch mismatch on once");
    let text = own.text.replace(&include, &format!(".include \"{}\"\n", die.display())).replace(on, ".param MC_MM_SWITCH=0\n");
    let files = own.files.iter().map(|f| if f == kit_file { die.to_path_buf() } else { f.clone() }).collect();
    Ok(bench::Models { text, files })
}

/// Which of the kit's process terms the cells' devices read, through their
/// subcircuits and the parameters those use. Only these enter the
/// regressions, so a term that moves no delay costs the fit no sample.
pub fn terms_read(terms: &[String], files: &[PathBuf], cells: &[&kit::Subckt]) -> Result<Vec<bool>> {
    let devices: std::collections::BTreeSet<String> = cells.iter().flat_map(|c| c.models()).collect();
    let read = kit::process::referenced_terms(terms, files, &devices)?;
    Ok(terms.iter().map(|t| read.contains(t)).collect())
}

/// The kit's FET parameter file among the check's includes.
pub fn fet_parameters(own: &bench::Models) -> Result<PathBuf> {
    let found: Vec<&PathBuf> = own.files.iter().filter(|f| f.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with("parameters_fet"))).collect();
    match found.as_slice() {
        [one] => Ok((*one).clone()),
        _ => bail!("{} FET parameter files among the check's includes", found.len()),
    }
}

/// Print lines of the chain's mismatch variables under a name prefix.
pub fn draw_prints(variables: &[Variable], prefix: &str) -> (String, Vec<String>) {
    let mut text = String::new();
    let mut names = Vec::new();
    for (k, variable) in variables.iter().enumerate() {
        let _ = writeln!(text, "let {prefix}{k} = {}\nprint {prefix}{k}", variable.vector);
        names.push(format!("{prefix}{k}"));
    }
    (text, names)
}

fn cell_figures(inputs: &Inputs, entry: &crate::spec::CellEntry, section: &kit::Section, z: f64) -> Result<Vec<PointFigure>> {
    let context = inputs.context;
    let spec = &context.spec;
    let check_seed = spec.monte_carlo.check_seed;
    let (bench, cell) = char::model(context, entry)?;
    let job = char::nominal_job(context, &bench, &cell, &|_| {})?;
    let CellDraws { own, printers, geometries, variables } = cell_draws(context, &entry.name, section, inputs.draws)?;
    let written = library::read_derates(&inputs.library_dir.join(format!("{}.lib", entry.name)), &entry.name)?;
    let process_file = inputs.aocv_dir.join(format!("{}.process-fit.tsv", entry.name));
    let lines = parse_process(&std::fs::read_to_string(&process_file).with_context(|| format!("reading {}", process_file.display()))?, &entry.name)
        .with_context(|| process_file.display().to_string())?;

    let kit_file = fet_parameters(&own)?;
    let kit_text = std::fs::read_to_string(&kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
    let terms = process_terms(&kit_text)?;
    let read = terms_read(&terms, &own.files, &[&kit::read_subckt(&context.paths.netlist, &entry.name)?])?;

    // chains and windows
    let arc = chain::data_arc(&cell, entry.chain_pin())?;
    let slew = chain::middle_slew(&job, arc)?;
    let mut chains = Vec::new();
    for &(depth, _) in &inputs.points {
        for launch_rise in [true, false] {
            chains.push(Chain { arc, side: 0, depth, launch_rise, slew });
        }
    }
    let windows = chains.par_iter().map(|c| chain::nominal(&job, c).map(|(_, w)| w).with_context(|| c.label(&job))).collect::<Result<Vec<Window>>>()?;
    let folder = context.build.join("check/distance").join(&entry.name);
    std::fs::create_dir_all(&folder)?;
    let folder = folder.canonicalize()?;

    // samples: a far deck and a reference deck each
    let work: Vec<(usize, usize)> = (0..inputs.points.len()).flat_map(|p| (0..inputs.samples).map(move |s| (p, s))).collect();
    let found = chain::every_sample(&work, |p, s| {
        let (depth, distance) = inputs.points[p];
        let rho = correlation(distance, spec.aocv.correlation_length_um, spec.aocv.distance_baseline);
        let group = format!("depth{depth}/distance{distance}");
        let (reference_draws, far_draws) = draw_pair(deck::seed(check_seed, STUDY, &group, &entry.name, s), terms.len(), rho);
        let mut files = Vec::new();
        for (name, draws) in [("far", &far_draws), ("reference", &reference_draws)] {
            let file = folder.join(format!("depth{depth}-distance{distance}-sample{s}-{name}.spice"));
            std::fs::write(&file, die_text(&kit_text, draws, &format!("{} {group} sample {s} {name} die", entry.name))?)?;
            files.push(file);
        }
        let rise = &chains[2 * p];
        let fall = &chains[2 * p + 1];
        let (rise_window, fall_window) = (&windows[2 * p], &windows[2 * p + 1]);
        let inputs_edges = |c: &Chain| (0..c.depth).map(|k| c.edge_after(&job, k)).collect::<Result<Vec<bool>>>();
        let chain_vars = chain_variables(&variables, &printers, &geometries, &inputs_edges(rise)?)?;
        let (parameters, term_prints, term_names) = chain::parameter_prints(&terms);

        // far die, mismatch off and then on
        let far_models = die_models(&own, &kit_file, &files[0])?;
        let (before_text, before_names) = draw_prints(&chain_vars, "b");
        let (after_text, after_names) = draw_prints(&chain_vars, "a");
        let frame = chain::Frame {
            sample: s,
            seed: deck::seed(check_seed, FAR_STUDY, &group, &entry.name, s),
            switches: Switches::OFF,
            die: None,
            models: Some(&far_models),
            parameters: parameters.clone(),
            prints: term_prints.clone() + &before_text,
            printed: term_names.iter().chain(&before_names).chain(&after_names).cloned().collect(),
            between: vec![(2, format!("alterparam MC_MM_SWITCH=1\nreset\n{after_text}"))],
        };
        let runs = [(rise, rise_window), (fall, fall_window), (rise, rise_window), (fall, fall_window)];
        let (measures, outcome) = chain::run_edges(&job, &runs, &frame)?;
        let get = |names: &[String]| names.iter().map(|n| outcome.get(n)).collect::<Result<Vec<f64>>>();
        let far_terms = get(&term_names)?;
        let before = get(&before_names)?;
        let after = get(&after_names)?;

        // reference die, mismatch off
        let reference_models = die_models(&own, &kit_file, &files[1])?;
        let frame = chain::Frame {
            sample: s,
            seed: deck::seed(check_seed, REFERENCE_STUDY, &group, &entry.name, s),
            switches: Switches::OFF,
            die: None,
            models: Some(&reference_models),
            parameters,
            prints: term_prints,
            printed: term_names.clone(),
            between: Vec::new(),
        };
        let (reference, outcome) = chain::run_edges(&job, &[(rise, rise_window), (fall, fall_window)], &frame)?;
        let reference_terms = term_names.iter().map(|n| outcome.get(n)).collect::<Result<Vec<f64>>>()?;
        let ps = |m: &chain::Measure| m.delay * 1e12;
        Ok(Sample {
            far_without: vec![ps(&measures[0]), ps(&measures[1])],
            far_with: vec![ps(&measures[2]), ps(&measures[3])],
            reference: reference.iter().map(ps).collect(),
            far_terms,
            reference_terms,
            before,
            after,
            far_draws,
            reference_draws,
        })
    })?;

    // figures of each point
    let mut figures = Vec::new();
    for (p, &(depth, distance)) in inputs.points.iter().enumerate() {
        let rho = correlation(distance, spec.aocv.correlation_length_um, spec.aocv.distance_baseline);
        let mut samples: Vec<(usize, &Sample)> = found.iter().filter(|((q, _), _)| *q == p).map(|((_, s), sample)| (*s, sample)).collect();
        samples.sort_by_key(|(s, _)| *s);
        let samples: Vec<&Sample> = samples.into_iter().map(|(_, sample)| sample).collect();
        let rise = &chains[2 * p];
        let inputs_edges = (0..rise.depth).map(|k| rise.edge_after(&job, k)).collect::<Result<Vec<bool>>>()?;
        let chain_vars = chain_variables(&variables, &printers, &geometries, &inputs_edges)?;
        let found = columns(&samples, &chain_vars, &read);
        let edges: Vec<Result<EdgeFigure, String>> = [true, false]
            .iter()
            .enumerate()
            .map(|(k, &launch_rise)| {
                let figure = found.as_ref().map_err(|e| anyhow!("{e:#}")).and_then(|found| edge_figure(found, k, launch_rise, rho));
                figure.map_err(|e| format!("{} launch: {e:#}", edge(launch_rise)))
            })
            .collect();
        let result = (|| -> Result<Compared> {
            let found_edges: Vec<EdgeFigure> = edges.iter().map(|e| e.clone().map_err(|e| anyhow!(e))).collect::<Result<_>>()?;
            compare(&found_edges, &written, &lines, (depth, distance), rho, z)
        })();
        figures.push(PointFigure { cell: entry.name.clone(), depth, distance, rho, edges, result: result.map_err(|e| format!("{e:#}")) });
    }
    Ok(figures)
}

/// Pearson correlation of two columns.
fn pearson(a: &[f64], b: &[f64]) -> f64 {
    let n = a.len() as f64;
    let (ma, mb) = (a.iter().sum::<f64>() / n, b.iter().sum::<f64>() / n);
    let covariance: f64 = a.iter().zip(b).map(|(x, y)| (x - ma) * (y - mb)).sum();
    let (va, vb): (f64, f64) = (a.iter().map(|x| (x - ma).powi(2)).sum(), b.iter().map(|y| (y - mb).powi(2)).sum());
    covariance / (va * vb).sqrt()
}

/// One point's samples as columns: the draws of the process terms that
/// moved (far dies, then reference dies), the far dies' mismatch regressors,
/// and for each launching edge the far die with mismatch, far with mismatch
/// less reference, and far without mismatch less reference, ps.
#[derive(Clone, Debug, PartialEq)]
pub struct Columns {
    pub terms: usize,
    pub process: Vec<Vec<f64>>,
    pub mismatch: Vec<Vec<f64>>,
    pub far_with: Vec<Vec<f64>>,
    pub with: Vec<Vec<f64>>,
    pub without: Vec<Vec<f64>>,
}

/// The columns of a point's samples. A term whose printed values move must
/// follow its draws in both decks, so a die file that was not read fails
/// here; terms that no draw moves, and terms that `read` marks as read by
/// no device of the deck, are left out of the regressors. The mismatch
/// draws must stand still before the reset.
pub fn columns(samples: &[&Sample], chain_vars: &[Variable], read: &[bool]) -> Result<Columns> {
    ensure!(samples.len() >= 3, "{} samples", samples.len());
    let count = samples[0].far_draws.len();
    let edges = samples[0].far_with.len();
    let column = |pick: &dyn Fn(&Sample) -> f64| -> Vec<f64> { samples.iter().map(|s| pick(s)).collect() };

    // the process terms that moved, and their draws
    let mut far_columns = Vec::new();
    let mut reference_columns = Vec::new();
    ensure!(read.len() == count, "{} terms marked for {count} drawn", read.len());
    for term in 0..count {
        let reference_values = column(&|s| s.reference_terms[term]);
        let far_values = column(&|s| s.far_terms[term]);
        let moved = |values: &[f64]| values.iter().any(|v| (v - values[0]).abs() > 1e-15 * values[0].abs().max(1e-30));
        if !moved(&reference_values) && !moved(&far_values) {
            continue;
        }
        let far_draws = column(&|s| s.far_draws[term]);
        let reference_draws = column(&|s| s.reference_draws[term]);
        for (values, draws, die) in [(&far_values, &far_draws, "far"), (&reference_values, &reference_draws, "reference")] {
            let r = pearson(values, draws);
            ensure!(r.abs() >= APPLIED, "process term {term} of the {die} die follows its draws at a correlation of {r:.4}, under {APPLIED}");
        }
        if !read[term] {
            continue;
        }
        far_columns.push(far_draws);
        reference_columns.push(reference_draws);
    }
    ensure!(!far_columns.is_empty(), "no process term that the devices read moved");

    // mismatch off before the reset and on after it
    for (j, variable) in chain_vars.iter().enumerate() {
        let before = column(&|s| s.before[j]);
        ensure!(before.iter().all(|&v| v == before[0]), "{} {} varies with mismatch off", variable.device, variable.variable);
    }
    let after: Vec<Vec<f64>> = samples.iter().map(|s| s.after.clone()).collect();
    let (_, mismatch) = regression::regressors(&after, chain_vars)?;

    let mut found = Columns { terms: far_columns.len(), process: far_columns.into_iter().chain(reference_columns).collect(), mismatch, far_with: Vec::new(), with: Vec::new(), without: Vec::new() };
    for k in 0..edges {
        ensure!(samples.iter().all(|s| s.far_with.len() == edges && s.far_without.len() == edges && s.reference.len() == edges), "a sample without every launching edge");
        let far_with = column(&|s| s.far_with[k]);
        let reference = column(&|s| s.reference[k]);
        found.with.push(far_with.iter().zip(&reference).map(|(a, b)| a - b).collect());
        found.without.push(column(&|s| s.far_without[k]).iter().zip(&reference).map(|(a, b)| a - b).collect());
        found.far_with.push(far_with);
    }
    Ok(found)
}

fn pick(values: &[f64], rows: &[usize]) -> Vec<f64> {
    rows.iter().map(|&r| values[r]).collect()
}

/// Edge k's total variance (far with mismatch less reference, on every
/// regressor) and spatial variance (far without mismatch less reference, on
/// the process draws), and its far mean, over the given rows.
fn edge_variances(columns: &Columns, k: usize, rows: &[usize], rho: f64) -> Result<(Spread, Spread, f64)> {
    let process: Vec<Vec<f64>> = columns.process.iter().map(|c| pick(c, rows)).collect();
    let all: Vec<Vec<f64>> = process.iter().cloned().chain(columns.mismatch.iter().map(|c| pick(c, rows))).collect();
    let total = correlated_fit(&pick(&columns.with[k], rows), &all, &pair_covariance(columns.terms, rho, columns.mismatch.len())).context("far with mismatch less reference")?;
    let spatial = correlated_fit(&pick(&columns.without[k], rows), &process, &pair_covariance(columns.terms, rho, 0)).context("far without mismatch less reference")?;
    let far = pick(&columns.far_with[k], rows);
    Ok((total, spatial, far.iter().sum::<f64>() / far.len() as f64))
}

/// One launching edge's figures over every sample.
pub fn edge_figure(columns: &Columns, k: usize, launch_rise: bool, rho: f64) -> Result<EdgeFigure> {
    let rows: Vec<usize> = (0..columns.with[k].len()).collect();
    let (total, spatial, mean) = edge_variances(columns, k, &rows, rho)?;
    let sigma = total.variance.sqrt();
    Ok(EdgeFigure {
        launch_rise,
        samples: rows.len(),
        regressors: columns.process.len() + columns.mismatch.len(),
        mean,
        mean_spread: regression::plain_sigma(&columns.far_with[k])? / (rows.len() as f64).sqrt(),
        sigma,
        sigma_spread: total.spread / (2.0 * sigma),
        plain: regression::plain_sigma(&columns.with[k])?,
        spatial: spatial.variance,
        spatial_spread: spatial.spread,
        plain_spatial: regression::plain_sigma(&columns.without[k])?.powi(2),
        r_squared: total.r_squared,
    })
}

/// Cells whose distance derates missed at some point, with every miss.
pub fn misses(figures: &[PointFigure], bar: f64) -> BTreeMap<String, String> {
    let mut found: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for figure in figures.iter().filter(|f| !f.passes(bar)) {
        let text = match &figure.result {
            Ok(c) => format!(
                "depth {} distance {} um: derate error {:.4} of {bar}, spatial variance {:.4} ps² against {:.4} to {:.4}{}",
                figure.depth,
                figure.distance,
                c.derate_error(),
                c.table_variance,
                c.bounds.0,
                c.bounds.1,
                if c.planted_caught() { String::new() } else { ", and a planted table passed".to_string() }
            ),
            Err(reason) => format!("depth {} distance {} um: no figure ({reason})", figure.depth, figure.distance),
        };
        found.entry(figure.cell.clone()).or_default().push(text);
    }
    found.into_iter().map(|(cell, texts)| (cell, texts.join("; "))).collect()
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

pub fn report(run: &str, checked: &Checked, bar: f64, misses: &BTreeMap<String, String>, samples: usize, seed: u64, model: (f64, f64)) -> String {
    let (length, baseline) = model;
    let mut text = String::from("# Epav distance check\n\n");
    let _ = writeln!(
        text,
        "Made by {run}. At each point each sample draws a reference die and a far die, their process terms jointly normal at \
         correlation ρ(D) (correlation length {length} um, baseline {baseline}), fixed into die files on check seed {seed}, {samples} samples. \
         The far die runs without mismatch and then, after `alterparam` and `reset`, with the kit's `tt_mm` mismatch; the reference die runs \
         without. The written derate, interpolated as STA takes it, is held within {bar} of 1 + 3σ/mean of far with mismatch less reference \
         on the edge with the larger ratio. The spatial variance the table implies, ((late(N,D) − 1)² − (late(N,0) − 1)²)·(mean/3)² less \
         the two edges' local difference where the product's fits put the derate at distance 0 on the other edge, is held for the edge that \
         sets the derate at the point to the bounds of the regressed variance of far without mismatch less reference, at ±{:.3} of the \
         check's and the product's spreads combined ({:.2e} in each tail, Bonferroni over the points). Copies of the written table with the \
         spatial part doubled and halved must each fall outside.\n",
        checked.z, checked.tail
    );
    let passed = checked.figures.iter().filter(|f| f.passes(bar)).count();
    let _ = writeln!(text, "{passed} of {} points pass.\n", checked.figures.len());

    text += "## 1. Derates\n\nThe table gives the written derates at each point against the direct ones, from the launching edge with the larger 3σ/mean.\n\n";
    text += "| cell | depth | distance, um | ρ | late written | late direct | early written | early direct | error | bar | edge | verdict |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for figure in &checked.figures {
        let cell = figure.cell.trim_start_matches("sky130_fd_sc_hd__");
        match &figure.result {
            Ok(c) => {
                let _ = writeln!(
                    text,
                    "| {cell} | {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {bar} | {} | {} |",
                    figure.depth,
                    figure.distance,
                    figure.rho,
                    c.written_late,
                    c.reference_late,
                    c.written_early,
                    c.reference_early,
                    c.derate_error(),
                    edge(c.launch_rise),
                    if c.passes(bar) { "pass" } else { "miss" }
                );
            }
            Err(reason) => {
                let _ = writeln!(text, "| {cell} | {} | {} | {:.4} | - | - | - | - | - | {bar} | - | no figure: {} |", figure.depth, figure.distance, figure.rho, reason.replace('|', "/"));
            }
        }
    }

    text += "\n## 2. Spatial variance\n\nThe table gives, for the edge that sets the derate at the point, the spatial variance in ps² that the written table implies, the check's regressed variance with its family-wise bounds, and the planted copies.\n\n";
    text += "| cell | depth | distance, um | edge | table | direct | bounds | doubled | halved | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for figure in &checked.figures {
        let cell = figure.cell.trim_start_matches("sky130_fd_sc_hd__");
        if let Ok(c) = &figure.result {
            let planted = |factor: f64| {
                c.planted
                    .iter()
                    .find(|(f, _, _)| *f == factor)
                    .map_or("-".to_string(), |(_, value, passed)| format!("{value:.4} ({})", if *passed { "inside" } else { "outside" }))
            };
            let _ = writeln!(
                text,
                "| {cell} | {} | {} | {} | {:.4} | {:.4} | {:.4} to {:.4} | {} | {} | {} |",
                figure.depth,
                figure.distance,
                edge(c.spatial_launch_rise),
                c.table_variance,
                c.check_variance,
                c.bounds.0,
                c.bounds.1,
                planted(2.0),
                planted(0.5),
                if c.variance_inside() && c.planted_caught() { "pass" } else { "miss" }
            );
        }
    }

    text += "\n## 3. Chains\n\nThe table gives each launching edge's figures in ps: the far die's mean with mismatch, the regression sigma of far with mismatch less reference with its delta-method spread and the plain sigma, and the regressed spatial variance (ps²) with its spread and the plain variance.\n\n";
    text += "| cell | depth | distance, um | edge | samples | regressors | mean | sigma | spread | plain | spatial | spread | plain | R² | 3σ/mean |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for figure in &checked.figures {
        let cell = figure.cell.trim_start_matches("sky130_fd_sc_hd__");
        for found in &figure.edges {
            match found {
                Ok(e) => {
                    let _ = writeln!(
                        text,
                        "| {cell} | {} | {} | {} | {} | {} | {:.3} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} |",
                        figure.depth,
                        figure.distance,
                        edge(e.launch_rise),
                        e.samples,
                        e.regressors,
                        e.mean,
                        e.sigma,
                        e.sigma_spread,
                        e.plain,
                        e.spatial,
                        e.spatial_spread,
                        e.plain_spatial,
                        e.r_squared,
                        e.ratio()
                    );
                }
                Err(reason) => {
                    let _ = writeln!(text, "| {cell} | {} | {} | - | - | - | - | - | - | - | - | - | - | - | {} |", figure.depth, figure.distance, reason.replace('|', "/"));
                }
            }
        }
    }

    super::aocv::misses_and_cost(&mut text, misses, &checked.cpu_seconds, 4);
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn correlation_just_past_the_length() {
        assert_eq!(correlation(0.0, 2000.0, 0.5), 1.0);
        assert!((correlation(1750.0, 2000.0, 0.5) - 0.5625).abs() < 1e-15);
        assert!((correlation(1999.0, 2000.0, 0.5) - 0.50025).abs() < 1e-12);
        assert_eq!(correlation(2000.0, 2000.0, 0.5), 0.5);
        assert_eq!(correlation(2001.0, 2000.0, 0.5), 0.5);
    }

    #[test]
    fn pairs_correlate_at_rho() {
        let rho = 0.5625;
        let (mut reference, mut far) = (Vec::new(), Vec::new());
        for seed in 0..4000 {
            let (r, f) = draw_pair(seed, 2, rho);
            reference.extend(r);
            far.extend(f);
        }
        // 8000 pairs: the correlation's spread is about (1 - rho²)/sqrt(8000) = 0.008
        assert!((pearson(&reference, &far) - rho).abs() < 0.03, "{}", pearson(&reference, &far));
        let variance = |v: &[f64]| v.iter().map(|x| x * x).sum::<f64>() / v.len() as f64;
        assert!((variance(&far) - 1.0).abs() < 0.05 && (variance(&reference) - 1.0).abs() < 0.05);
        assert_eq!(draw_pair(7, 3, rho), draw_pair(7, 3, rho));
        let (same_reference, same_far) = draw_pair(7, 3, 1.0);
        assert_eq!(same_reference, same_far);
    }

    const KIT: &str = "* nokit\n\
.param sw_tox = {4.1e-09+corner_factor*0.0}\n\
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n\
.param sw_nw_rs_mult = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.12,1))\n\
.param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(2,0.025,1)\n";

    #[test]
    fn die_lines_fix_each_draw() {
        let text = die_text(KIT, &[1.5, -2.0, 0.5], "nokit die").unwrap();
        assert!(!text.to_ascii_lowercase().contains("mc_pr_switch") && !text.to_ascii_lowercase().contains("gauss("), "{text}");
        assert!(text.contains(".param sw_tox = {4.1e-09+corner_factor*0.0}\n"));
        assert!(text.contains(".param sw_polycd = {0.0+corner_factor*0.0 + process_mc_factor*((0)+(1.5e-09)/(1)*(1.5e0))}\n"), "{text}");
        assert!(text.contains(".param sw_nw_rs_mult = {1.0+corner_factor*0.0 + process_mc_factor*EXP(((0)+(0.12)/(1)*(-2e0)))}\n"), "{text}");
        assert!(text.contains(".param sw_nsd_pw_cj = {0.00135+corner_factor*0.0 + process_mc_factor*((2)*(1+(0.025)/(1)*(5e-1)))}\n"), "{text}");
        assert_eq!(process_terms(KIT).unwrap(), ["sw_polycd", "sw_nw_rs_mult", "sw_nsd_pw_cj"]);
    }

    #[test]
    fn garbled_die_lines_fail() {
        assert!(die_text(KIT, &[1.0, 2.0], "nokit").is_err());
        assert!(fixed_line(".param a = {0} + AGAUSS(0,1,1)", 1.0).is_err());
        assert!(fixed_line(".param a = {0} + MC_PR_SWITCH*AGAUSS(0,1,1)*AGAUSS(0,1,1)", 1.0).is_err());
        assert!(fixed_line(".param a = {0} + MC_PR_SWITCH*AGAUSS(0,1)", 1.0).is_err());
        assert!(fixed_line(".param a = {0} + MC_PR_SWITCH*AGAUSS(0,1,1", 1.0).is_err());
        assert!(fixed_line(".param a = {0} + MC_PR_SWITCH*UNIF(0,1)", 1.0).is_err());
        assert!(process_terms("x1 a b MC_PR_SWITCH\n").is_err());
        assert!(process_terms("* none\n").is_err());
    }

    /// Unit normal columns from one seed.
    fn normal_columns(count: usize, samples: usize, seed: u64) -> Vec<Vec<f64>> {
        let mut random = ChaCha8Rng::seed_from_u64(seed);
        (0..count).map(|_| (0..samples).map(|_| StandardNormal.sample(&mut random)).collect()).collect()
    }

    #[test]
    fn independent_regressors_agree_with_the_sigma_fit() {
        let columns = normal_columns(3, 60, 11);
        let noise = normal_columns(1, 60, 12).remove(0);
        let y: Vec<f64> = (0..60).map(|s| 2.0 * columns[0][s] - 1.0 * columns[1][s] + 0.5 * columns[2][s] + 0.3 * noise[s]).collect();
        let ours = correlated_fit(&y, &columns, &DMatrix::identity(3, 3)).unwrap();
        let theirs = regression::fit(&y, &columns).unwrap();
        assert!((ours.variance - theirs.sigma.powi(2)).abs() < 1e-10 * ours.variance, "{} {}", ours.variance, theirs.sigma.powi(2));
    }

    #[test]
    fn correlated_pairs_against_their_population() {
        // far - reference of one term: b (z_far - z_reference), variance 2 (1 - rho) b²
        let (rho, b, samples) = (0.5625, 3.0, 100);
        let mut errors = Vec::new();
        for seed in 0..200 {
            let mut far = Vec::new();
            let mut reference = Vec::new();
            for s in 0..samples {
                let (r, f) = draw_pair(1000 * seed + s, 1, rho);
                reference.push(r[0]);
                far.push(f[0]);
            }
            let noise = normal_columns(1, samples as usize, 5000 + seed).remove(0);
            let y: Vec<f64> = (0..samples as usize).map(|s| b * (far[s] - reference[s]) + 0.05 * noise[s]).collect();
            let found = correlated_fit(&y, &[far, reference], &pair_covariance(1, rho, 0)).unwrap();
            let truth = 2.0 * (1.0 - rho) * b * b + 0.0025;
            errors.push((found.variance - truth) / found.spread);
        }
        // standardised errors: mean near 0, spread near 1
        let mean = errors.iter().sum::<f64>() / errors.len() as f64;
        let deviation = (errors.iter().map(|e| (e - mean).powi(2)).sum::<f64>() / (errors.len() - 1) as f64).sqrt();
        assert!(mean.abs() < 0.25 && (deviation - 1.0).abs() < 0.2, "mean {mean}, deviation {deviation}");
    }

    #[test]
    fn covariance_of_pairs() {
        let found = pair_covariance(2, 0.6, 1);
        assert_eq!(found.nrows(), 5);
        assert_eq!((found[(0, 2)], found[(1, 3)], found[(0, 3)], found[(0, 1)], found[(4, 0)], found[(4, 4)]), (0.6, 0.6, 0.0, 0.0, 0.0, 1.0));
    }

    #[test]
    fn garbled_fits_fail() {
        let columns = normal_columns(2, 10, 3);
        let y = normal_columns(1, 10, 4).remove(0);
        assert!(correlated_fit(&y, &columns, &DMatrix::identity(3, 3)).is_err());
        assert!(correlated_fit(&y[..5], &columns, &DMatrix::identity(2, 2)).is_err());
        assert!(correlated_fit(&y, &[columns[0].clone(), columns[0].clone()], &DMatrix::identity(2, 2)).is_err());
        assert!(correlated_fit(&y, &[vec![1.0; 10], columns[1].clone()], &DMatrix::identity(2, 2)).is_err());
        let mut bad = y.clone();
        bad[3] = f64::NAN;
        assert!(correlated_fit(&bad, &columns, &DMatrix::identity(2, 2)).is_err());
        let few = normal_columns(4, 11, 5);
        assert!(correlated_fit(&y[..10].to_vec().into_iter().chain([0.0]).collect::<Vec<f64>>(), &few, &DMatrix::identity(4, 4)).is_err());
    }

    const PROCESS: &str = "cell\tlaunch\tg0_ps\tg1_ps\tg0_variance\tg1_variance\tcovariance\tscale\tm0_ps\tm1_ps\tv0_ps2\tv1_ps2\tv0_variance\tv1_variance\tv_covariance\n\
nokit_inv\trise\t-0.05\t0.54\t1e-4\t2e-5\t-3e-5\t1\t0.5\t28.6\t0.1\t1.4\t4e-3\t2e-3\t-1e-3\n\
nokit_inv\tfall\t0.03\t0.543\t3e-5\t1.3e-5\t-1e-5\t1.02\t4.1\t28.7\t0.2\t1.1\t3e-3\t1e-3\t-5e-4\n";

    #[test]
    fn process_fits_read_and_garbled_fail() {
        let lines = parse_process(PROCESS, "nokit_inv").unwrap();
        let (g, error) = lines[0].sigma_at(6.0);
        assert!((g - 3.19).abs() < 1e-12);
        assert!((error - (1e-4 - 12.0 * 3e-5 + 36.0 * 2e-5f64).sqrt()).abs() < 1e-12);
        assert!((lines[1].mean_at(6.0) - 176.3).abs() < 1e-9);
        let (variance, error) = lines[0].variance_at(6.0);
        assert!((variance - 8.5).abs() < 1e-12 && (error - (4e-3 - 12.0 * 1e-3 + 36.0 * 2e-3f64).sqrt()).abs() < 1e-12);
        assert!(parse_process(PROCESS, "nokit_buf").is_err());
        assert!(parse_process(&PROCESS.replace("0.543", "x"), "nokit_inv").is_err());
        assert!(parse_process(&PROCESS.replace("\tfall\t", "\trise\t"), "nokit_inv").is_err());
        assert!(parse_process(&PROCESS.replace("v1_ps2", "v2_ps2"), "nokit_inv").is_err());
        let one: String = PROCESS.lines().take(2).map(|l| format!("{l}\n")).collect();
        assert!(parse_process(&one, "nokit_inv").is_err());
        assert!(parse_process("", "nokit_inv").is_err());
    }

    /// A table whose late derate is 1 + 3 sqrt(local + 2 (1 - rho(D)) g²) / mean
    /// at depth 6 on distances 0, 1500 and 2000, with the depth rows around it.
    fn table(local: f64, g: f64, mean: f64) -> Derates {
        let distances = vec![0.0, 1500.0, 2000.0];
        let late_row = |scale: f64| -> Vec<f64> {
            distances.iter().map(|&d| 1.0 + scale * 3.0 * (local + 2.0 * (1.0 - correlation(d, 2000.0, 0.5)) * g * g).sqrt() / mean).collect()
        };
        let late = vec![late_row(1.2), late_row(1.0), late_row(0.9)];
        let early = late.iter().map(|row| row.iter().map(|v| 2.0 - v).collect()).collect();
        Derates { depths: vec![5.0, 6.0, 7.0], distances, early, late }
    }

    fn figure(launch_rise: bool, mean: f64, sigma: f64, spatial: f64, spread: f64) -> EdgeFigure {
        EdgeFigure { launch_rise, samples: 100, regressors: 12, mean, mean_spread: 0.0, sigma, sigma_spread: 0.05, plain: sigma, spatial, spatial_spread: spread, plain_spatial: spatial, r_squared: 0.98 }
    }

    fn lines(g: f64, mean: f64) -> Vec<ProcessLine> {
        [true, false]
            .map(|launch_rise| ProcessLine {
                launch_rise,
                g0: 0.0,
                g1: g / 6.0,
                g0_variance: 0.0,
                g1_variance: (0.01 / 6.0f64).powi(2),
                covariance: 0.0,
                m0: 0.0,
                m1: mean / 6.0,
                v0: 0.0,
                v1: 9.0 / 6.0,
                v0_variance: 0.0,
                v1_variance: (0.05 / 6.0f64).powi(2),
                v_covariance: 0.0,
            })
            .to_vec()
    }


    #[test]
    fn planted_tables_scale_the_spatial_variance() {
        let written = table(9.0, 3.2, 172.0);
        for factor in PLANTED {
            let copy = planted(&written, factor);
            for distance in [1500.0, 1750.0] {
                let sound = table_variance(&written, 6.0, distance, 172.0).unwrap();
                assert!((table_variance(&copy, 6.0, distance, 172.0).unwrap() - factor * sound).abs() < 1e-9 * sound);
            }
            assert_eq!(copy.interpolate(6.0, 0.0).unwrap(), written.interpolate(6.0, 0.0).unwrap());
        }
    }

    #[test]
    fn table_variance_by_hand() {
        // depth 6 at 1750 um: (late - 1)² halfway between its 1500 and 2000 columns, less
        // its distance-0 value, times (mean/3)²
        let written = table(9.0, 3.2, 172.0);
        let row = &written.late[1];
        let expected = (0.5 * ((row[1] - 1.0).powi(2) + (row[2] - 1.0).powi(2)) - (row[0] - 1.0).powi(2)) * (172.0f64 / 3.0).powi(2);
        assert!((table_variance(&written, 6.0, 1750.0, 172.0).unwrap() - expected).abs() < 1e-12);
        // the model's own variance, 2 (1 - rho) g², since (late - 1)² is linear in distance
        assert!((expected - 2.0 * (1.0 - 0.5625) * 3.2 * 3.2).abs() < 1e-9, "{expected}");
    }

    /// Interpolating late itself, as STA does, implies a spatial variance
    /// short of the model's between index points, because late is the root
    /// of a variance linear in distance. The shortfall at 1,750 um is kept
    /// here as the reason the variance figure interpolates (late - 1)².
    #[test]
    fn interpolating_late_falls_short() {
        let written = table(9.0, 3.2, 172.0);
        let (_, far) = written.interpolate(6.0, 1750.0).unwrap();
        let (_, near) = written.interpolate(6.0, 0.0).unwrap();
        let linear = ((far - 1.0).powi(2) - (near - 1.0).powi(2)) * (172.0f64 / 3.0).powi(2);
        let model = 2.0 * (1.0 - 0.5625) * 3.2 * 3.2;
        let short = 1.0 - linear / model;
        assert!(short > 0.001 && short < 0.005, "{short}");
    }

    #[test]
    fn sound_table_passes_and_planted_ones_fail() {
        let (local, g, mean, rho) = (9.0, 3.2, 172.0, correlation(1750.0, 2000.0, 0.5));
        let written = table(local, g, mean);
        // the table interpolated at 1750 um, and the spatial variance it implies
        let implied = table_variance(&written, 6.0, 1750.0, mean).unwrap();
        let (_, late) = written.interpolate(6.0, 1750.0).unwrap();
        let sigma = (late - 1.0) * mean / 3.0;
        let edges = [figure(true, mean, sigma, implied, 0.27), figure(false, mean + 3.0, 0.9 * sigma, implied, 0.25)];
        let compared = compare(&edges, &written, &lines(g, mean), (6, 1750.0), rho, 2.24).unwrap();
        assert!(compared.passes(0.02), "{compared:?}");
        assert!(compared.launch_rise);
        assert!(compared.planted.iter().all(|(_, _, passed)| !passed));

        // the spatial variance just inside and just past its bounds, both sides
        let half = compared.bounds.1 - implied;
        for (shift, inside) in [(0.999, true), (1.001, false), (-0.999, true), (-1.001, false)] {
            let moved = [figure(true, mean, sigma, implied - shift * half, 0.27), edges[1].clone()];
            let found = compare(&moved, &written, &lines(g, mean), (6, 1750.0), rho, 2.24).unwrap();
            assert_eq!(found.variance_inside(), inside, "{shift}: {found:?}");
        }

        // the derate just inside and past its bar, both ways
        for (change, passes) in [(0.0199, true), (0.0201, false), (-0.0199, true), (-0.0201, false)] {
            let moved_sigma = (late - 1.0 + change) * mean / 3.0;
            let moved = [figure(true, mean, moved_sigma, implied, 0.27), figure(false, mean, 0.5 * sigma, implied, 0.25)];
            let found = compare(&moved, &written, &lines(g, mean), (6, 1750.0), rho, 2.24).unwrap();
            assert_eq!(found.derate_error() <= 0.02, passes, "{change}: {found:?}");
        }
    }

    /// Where one edge sets both the far and the near derate, only its g_N
    /// spreads the table's rise; where the edges part, both local variances
    /// do, and their local difference is taken out.
    #[test]
    fn product_share_by_hand() {
        let same = lines(3.2, 172.0);
        let rho = 0.5625;
        let g_term = 2.0 * (1.0 - rho) * 2.0 * 3.2 * 0.01 / 172.0f64.powi(2);
        let found = product_share(&same, 6.0, rho).unwrap();
        assert!((found.spread - g_term).abs() < 1e-15 && found.local_difference == 0.0 && found.far_launch_rise);

        // the falling edge: less local variance, more process sigma
        let mut parted = lines(3.2, 172.0);
        parted[1].v1 = 6.0 / 6.0;
        parted[1].g1 = 4.5 / 6.0;
        let g_fall = 2.0 * (1.0 - rho) * 2.0 * 4.5 * 0.01 / 172.0f64.powi(2);
        let local = 0.05 / 172.0f64.powi(2);
        let expected = (g_fall.powi(2) + 2.0 * local * local).sqrt();
        for order in [false, true] {
            if order {
                parted.reverse();
            }
            let found = product_share(&parted, 6.0, rho).unwrap();
            assert!((found.spread - expected).abs() < 1e-15, "{found:?}");
            assert!(!found.far_launch_rise);
            assert!((found.local_difference - (6.0 - 9.0) / 172.0f64.powi(2)).abs() < 1e-15);
        }
        assert!(product_share(&[], 6.0, rho).is_err());
    }

    #[test]
    fn larger_ratio_edge_either_order() {
        let written = table(9.0, 3.2, 172.0);
        for (rise, fall) in [(4.0, 3.0), (3.0, 4.0)] {
            let edges = [figure(true, 172.0, rise, 8.6, 0.27), figure(false, 172.0, fall, 8.6, 0.27)];
            let found = compare(&edges, &written, &lines(3.2, 172.0), (6, 1750.0), 0.5625, 2.24).unwrap();
            assert_eq!(found.launch_rise, rise > fall);
            assert!((found.reference_late - 1.0 - 3.0 * rise.max(fall) / 172.0).abs() < 1e-12);
        }
    }

    #[test]
    fn missing_figures_fail() {
        let written = table(9.0, 3.2, 172.0);
        assert!(compare(&[], &written, &lines(3.2, 172.0), (6, 1750.0), 0.5625, 2.24).is_err());
        assert!(compare(&[figure(true, 172.0, 0.0, 8.6, 0.27)], &written, &lines(3.2, 172.0), (6, 1750.0), 0.5625, 2.24).is_err());
        let mut flat = written.clone();
        flat.distances.clear();
        assert!(compare(&[figure(true, 172.0, 4.0, 8.6, 0.27)], &flat, &lines(3.2, 172.0), (6, 1750.0), 0.5625, 2.24).is_err());
        assert!(compare(&[figure(true, 172.0, 4.0, 8.6, 0.27)], &written, &[], (6, 1750.0), 0.5625, 2.24).is_err());
        assert!(compare(&[figure(true, 172.0, 4.0, f64::NAN, 0.27)], &written, &lines(3.2, 172.0), (6, 1750.0), 0.5625, 2.24).is_err());
        // the check has no figures of the edge that sets the table
        let mut falling = lines(3.2, 172.0);
        falling[1].g1 *= 2.0;
        assert!(compare(&[figure(true, 172.0, 4.0, 8.6, 0.27)], &written, &falling, (6, 1750.0), 0.5625, 2.24).is_err());
        assert!(quantile(0.0).is_err() && quantile(0.6).is_err());
    }
}
