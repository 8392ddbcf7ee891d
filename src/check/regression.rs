// ---------------------------------------------------------------------------
// regression.rs : the check's own least squares and bootstrap
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Context, Result};
use nalgebra::{DMatrix, DVector};
use rand::{RngExt, SeedableRng};
use rand_chacha::ChaCha8Rng;

use super::draws::{Geometry, Printer, Table};
use crate::kit::Subckt;

// ---------------------------------------------------------------------------
// Regressors
// ---------------------------------------------------------------------------

/// Samples a regressor needs at least.
pub const SAMPLES_PER_REGRESSOR: usize = 3;

/// One printed variable of one device of the cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Variable {
    /// Instance name in the cell.
    pub device: String,
    pub variable: String,
    /// Devices of one group share a regressor.
    pub group: String,
    /// ngspice vector under the cell instance `xdut`.
    pub vector: String,
    pub mean: f64,
    pub sigma: f64,
}

/// Fingers of one transistor share a regressor: same model, geometry, variable,
/// gate, body and the same pair of channel nets in either order.
pub fn group_label(geometry: &Geometry, variable: &str, gate: &str, body: &str, drain: &str, source: &str) -> String {
    let (first, second) = if drain <= source { (drain, source) } else { (source, drain) };
    format!("{} g={gate} sd={first},{second} b={body}", geometry.key(variable))
}

/// Every printed variable of the cell's devices, with its table mean and sigma.
pub fn variables(cell: &Subckt, table: &Table, printers: &BTreeMap<String, Printer>) -> Result<Vec<Variable>> {
    let mut found = Vec::new();
    for device in &cell.devices {
        let geometry = Geometry::of(device)?;
        let printer = printers.get(&geometry.name()).ok_or_else(|| anyhow!("no printer for {}", geometry.name()))?;
        for variable in geometry.variables()? {
            let row = table.row(&geometry.key(variable))?;
            found.push(Variable {
                device: device.name.clone(),
                variable: variable.to_string(),
                group: group_label(&geometry, variable, &device.gate, &device.body, &device.drain, &device.source),
                vector: printer.vector(&format!("xdut.{}", device.name), variable),
                mean: row.mean,
                sigma: row.sigma,
            });
        }
    }
    Ok(found)
}

/// Regressors of unit population variance: each group's standardised draws
/// summed, over the square root of its count. `draws[sample][variable]`.
pub fn regressors(draws: &[Vec<f64>], variables: &[Variable]) -> Result<(Vec<String>, Vec<Vec<f64>>)> {
    let mut groups: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for (k, variable) in variables.iter().enumerate() {
        if !(variable.sigma > 0.0) || !variable.mean.is_finite() {
            bail!("{} {}: no device sigma to standardise by", variable.device, variable.variable);
        }
        groups.entry(variable.group.as_str()).or_default().push(k);
    }
    let mut labels = Vec::new();
    let mut columns = Vec::new();
    for (label, members) in &groups {
        let scale = (members.len() as f64).sqrt();
        let mut column = Vec::with_capacity(draws.len());
        for (s, sample) in draws.iter().enumerate() {
            if sample.len() != variables.len() {
                bail!("sample {s} has {} draws for {} variables", sample.len(), variables.len());
            }
            let sum: f64 = members.iter().map(|&k| (sample[k] - variables[k].mean) / variables[k].sigma).sum();
            column.push(sum / scale);
        }
        labels.push(label.to_string());
        columns.push(column);
    }
    Ok((labels, columns))
}

// ---------------------------------------------------------------------------
// Least squares
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Fit {
    pub sigma: f64,
    pub intercept: f64,
    pub slopes: Vec<f64>,
    pub residual_variance: f64,
    /// Residual variance times the trace of the slope block of (X'X)^-1.
    pub bias: f64,
    pub r_squared: f64,
}

/// Smallest eigenvalue of the scaled normal matrix, against its largest, that a fit accepts.
pub const COLLINEAR: f64 = 1e-10;

/// Least squares of `y` on unit-variance regressors with an intercept. The
/// variance is the sum of squared slopes, less the bias their fitting error
/// adds, plus the residual variance.
pub fn fit(y: &[f64], regressors: &[Vec<f64>]) -> Result<Fit> {
    let n = y.len();
    let k = regressors.len();
    if n < SAMPLES_PER_REGRESSOR * k || n < k + 2 {
        bail!("{n} samples for {k} regressors, fewer than {SAMPLES_PER_REGRESSOR} a regressor");
    }
    if y.iter().any(|v| !v.is_finite()) {
        bail!("a figure is not finite");
    }
    for (j, column) in regressors.iter().enumerate() {
        if column.len() != n {
            bail!("regressor {j} has {} samples for {n} figures", column.len());
        }
        if column.iter().any(|v| !v.is_finite()) {
            bail!("regressor {j} holds a value that is not finite");
        }
        let mean = column.iter().sum::<f64>() / n as f64;
        if column.iter().all(|v| (v - mean).abs() <= 1e-12 * mean.abs().max(1.0)) {
            bail!("regressor {j} does not vary, although mismatch is on");
        }
    }
    let mean_y = y.iter().sum::<f64>() / n as f64;
    let total: f64 = y.iter().map(|v| (v - mean_y).powi(2)).sum();
    if !(total > 0.0) {
        bail!("the figure does not vary over the samples");
    }

    let x = DMatrix::from_fn(n, k + 1, |row, col| if col == 0 { 1.0 } else { regressors[col - 1][row] });
    let response = DVector::from_column_slice(y);
    let normal = x.transpose() * &x;
    let scale = DVector::from_fn(k + 1, |j, _| 1.0 / normal[(j, j)].sqrt());
    let correlation = DMatrix::from_fn(k + 1, k + 1, |i, j| normal[(i, j)] * scale[i] * scale[j]);
    let eigenvalues = correlation.symmetric_eigenvalues();
    if !(eigenvalues.min() > COLLINEAR * eigenvalues.max()) {
        bail!("the regressors are collinear");
    }
    let inverse = normal
        .cholesky()
        .ok_or_else(|| anyhow!("the regressors are collinear"))?
        .inverse();
    let beta = &inverse * (x.transpose() * &response);
    let residuals = &response - &x * &beta;
    let rss = residuals.norm_squared();
    let residual_variance = rss / (n - k - 1) as f64;
    let trace: f64 = (1..=k).map(|j| inverse[(j, j)]).sum();
    let bias = residual_variance * trace;
    let slopes: Vec<f64> = (1..=k).map(|j| beta[j]).collect();
    let variance = slopes.iter().map(|b| b * b).sum::<f64>() - bias + residual_variance;
    if !(variance.is_finite() && variance >= 0.0) {
        bail!("regression variance {variance:.4e} is not a variance");
    }
    Ok(Fit { sigma: variance.sqrt(), intercept: beta[0], slopes, residual_variance, bias, r_squared: 1.0 - rss / total })
}

/// Sample deviation.
pub fn plain_sigma(y: &[f64]) -> Result<f64> {
    if y.len() < 2 || y.iter().any(|v| !v.is_finite()) {
        bail!("{} figures give no sample deviation", y.len());
    }
    let n = y.len() as f64;
    let mean = y.iter().sum::<f64>() / n;
    Ok((y.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt())
}

// ---------------------------------------------------------------------------
// Bootstrap
// ---------------------------------------------------------------------------

/// Family-wise confidence of the plain sigma's intervals over every checked figure.
pub const FAMILY_CONFIDENCE: f64 = 0.95;
/// Resamples expected beyond each end of a percentile interval.
pub const TAIL_RESAMPLES: f64 = 20.0;
/// Resamples of the pairs bootstrap that gives a regression sigma its spread.
pub const SPREAD_RESAMPLES: usize = 1000;

/// Probability in each tail of one figure's interval, Bonferroni over `figures`.
pub fn tail(figures: usize) -> Result<f64> {
    if figures == 0 {
        bail!("no figures to hold");
    }
    Ok((1.0 - FAMILY_CONFIDENCE) / (2.0 * figures as f64))
}

pub fn resamples_for(tail: f64) -> usize {
    (TAIL_RESAMPLES / tail).ceil() as usize
}

/// Percentile bootstrap interval of the plain sigma, `tail` beyond each end.
pub fn plain_interval(y: &[f64], tail: f64, seed: u64) -> Result<(f64, f64)> {
    if !(tail > 0.0 && tail < 0.5) {
        bail!("tail {tail} is not a tail probability");
    }
    plain_sigma(y)?;
    let n = y.len();
    let count = resamples_for(tail);
    let mut random = ChaCha8Rng::seed_from_u64(seed);
    let mut sigmas = Vec::with_capacity(count);
    for _ in 0..count {
        let (mut sum, mut squares) = (0.0, 0.0);
        let mut drawn = Vec::with_capacity(n);
        for _ in 0..n {
            let v = y[random.random_range(0..n)];
            sum += v;
            drawn.push(v);
        }
        let mean = sum / n as f64;
        for v in &drawn {
            squares += (v - mean).powi(2);
        }
        sigmas.push((squares / (n as f64 - 1.0)).sqrt());
    }
    sigmas.sort_by(f64::total_cmp);
    let beyond = (tail * count as f64).floor() as usize;
    Ok((sigmas[beyond], sigmas[count - 1 - beyond]))
}

/// Pairs bootstrap deviation of the regression sigma.
pub fn regression_spread(y: &[f64], regressors: &[Vec<f64>], seed: u64) -> Result<f64> {
    let n = y.len();
    let mut random = ChaCha8Rng::seed_from_u64(seed);
    let mut sigmas = Vec::with_capacity(SPREAD_RESAMPLES);
    for resample in 0..SPREAD_RESAMPLES {
        let rows: Vec<usize> = (0..n).map(|_| random.random_range(0..n)).collect();
        let picked_y: Vec<f64> = rows.iter().map(|&r| y[r]).collect();
        let picked: Vec<Vec<f64>> = regressors.iter().map(|c| rows.iter().map(|&r| c[r]).collect()).collect();
        sigmas.push(fit(&picked_y, &picked).with_context(|| format!("bootstrap resample {resample}"))?.sigma);
    }
    plain_sigma(&sigmas)
}

#[cfg(test)]
mod tests {
    use super::*;
    use rand_distr::{Distribution, Normal};

    /// A replicated 2x2 factorial of +-1 regressors, unit variance and orthogonal.
    fn design() -> (Vec<f64>, Vec<f64>) {
        (vec![1.0, -1.0, 1.0, -1.0, 1.0, -1.0, 1.0, -1.0], vec![1.0, 1.0, -1.0, -1.0, 1.0, 1.0, -1.0, -1.0])
    }

    #[test]
    fn hand_calculation_on_an_orthogonal_design() {
        let (a, b) = design();
        // residual pattern orthogonal to both regressors and the intercept
        let noise = [0.5, 0.5, 0.5, 0.5, -0.5, -0.5, -0.5, -0.5];
        let y: Vec<f64> = (0..8).map(|k| 3.0 + 2.0 * a[k] - 1.0 * b[k] + noise[k]).collect();
        let fit = fit(&y, &[a, b]).unwrap();
        // X'X = 8 I, so slopes are exact and (X'X)^-1 has 1/8 on its diagonal
        assert!((fit.intercept - 3.0).abs() < 1e-12);
        assert!((fit.slopes[0] - 2.0).abs() < 1e-12);
        assert!((fit.slopes[1] + 1.0).abs() < 1e-12);
        // residual variance 8 * 0.25 / (8 - 3), bias that times 2/8
        let residual = 2.0 / 5.0;
        assert!((fit.residual_variance - residual).abs() < 1e-12);
        assert!((fit.bias - residual * 0.25).abs() < 1e-12);
        let variance = 4.0 + 1.0 - residual * 0.25 + residual;
        assert!((fit.sigma - variance.sqrt()).abs() < 1e-12);
        // total sum of squares 8 * (4 + 1) + 2
        assert!((fit.r_squared - (1.0 - 2.0 / 42.0)).abs() < 1e-12);
    }

    #[test]
    fn too_few_samples_a_regressor() {
        let (a, b) = design();
        let y: Vec<f64> = (0..8).map(|k| a[k] + (k as f64) * 0.1).collect();
        let columns: Vec<Vec<f64>> = (0..3).map(|_| a.clone()).chain([b.clone()]).collect();
        // 8 samples for 3 regressors is short of 9
        assert!(fit(&y, &columns[1..]).is_err());
        assert!(fit(&y[..5], &[a[..5].to_vec(), b[..5].to_vec()]).is_err());
        assert!(fit(&y[..6], &[a[..6].to_vec(), b[..6].to_vec()]).is_ok());
    }

    #[test]
    fn garbled_and_flat_inputs_fail() {
        let (a, b) = design();
        let y: Vec<f64> = (0..8).map(|k| a[k] + 0.1 * k as f64).collect();
        assert!(fit(&y, &[vec![0.5; 8], b.clone()]).is_err());
        assert!(fit(&y, &[a.clone(), a.clone()]).is_err());
        assert!(fit(&y, &[a[..7].to_vec(), b.clone()]).is_err());
        let mut broken = y.clone();
        broken[3] = f64::NAN;
        assert!(fit(&broken, &[a.clone(), b.clone()]).is_err());
        assert!(fit(&[2.0; 8], &[a, b]).is_err());
        assert!(plain_sigma(&[1.0]).is_err());
    }

    #[test]
    fn fingers_share_a_regressor() {
        let geometry = Geometry { model: "sky130_fd_pr__nfet_01v8".into(), w: 0.42, l: 0.15 };
        let one = group_label(&geometry, "delvto", "A", "VNB", "VGND", "Y");
        assert_eq!(one, group_label(&geometry, "delvto", "A", "VNB", "Y", "VGND"));
        assert_ne!(one, group_label(&geometry, "delvto", "B", "VNB", "Y", "VGND"));
        assert_ne!(one, group_label(&Geometry { w: 0.65, ..geometry.clone() }, "delvto", "A", "VNB", "Y", "VGND"));
        let variable = |device: &str, group: &str, mean: f64, sigma: f64| Variable {
            device: device.into(),
            variable: "delvto".into(),
            group: group.into(),
            vector: String::new(),
            mean,
            sigma,
        };
        let variables = [variable("X0", "n", 0.1, 0.5), variable("X1", "p", 0.0, 2.0), variable("X2", "n", -0.1, 0.25)];
        let draws = vec![vec![0.6, 2.0, 0.15], vec![-0.4, -4.0, -0.35]];
        let (labels, columns) = regressors(&draws, &variables).unwrap();
        assert_eq!(labels, vec!["n", "p"]);
        // (0.5 / 0.5 + 0.25 / 0.25) / sqrt 2, then (-1 - 1) / sqrt 2
        assert!((columns[0][0] - 2.0 / 2f64.sqrt()).abs() < 1e-12);
        assert!((columns[0][1] + 2.0 / 2f64.sqrt()).abs() < 1e-12);
        assert!((columns[1][1] + 2.0).abs() < 1e-12);
        assert!(regressors(&[vec![0.1, 0.2]], &variables).is_err());
        let flat = [variable("X0", "n", 0.0, 0.0)];
        assert!(regressors(&[vec![0.1]], &flat).is_err());
    }

    fn normal_sample(count: usize, seed: u64) -> Vec<f64> {
        let mut random = ChaCha8Rng::seed_from_u64(seed);
        let normal = Normal::new(10.0, 2.0).unwrap();
        (0..count).map(|_| normal.sample(&mut random)).collect()
    }

    #[test]
    fn bonferroni_interval() {
        let y = normal_sample(200, 3);
        let sigma = plain_sigma(&y).unwrap();
        // 48 figures put 0.05 / 96 in each tail, near 3.3 normal deviations
        let tail = tail(48).unwrap();
        assert!((tail - 0.05 / 96.0).abs() < 1e-15);
        assert!(resamples_for(tail) as f64 * tail >= TAIL_RESAMPLES);
        let (low, high) = plain_interval(&y, tail, 11).unwrap();
        let half = 3.3 * sigma / (2.0 * 199.0f64).sqrt();
        assert!(low < sigma && high > sigma);
        assert!((sigma - low - half).abs() < 0.35 * half, "{low} {sigma} {high}");
        assert!((high - sigma - half).abs() < 0.35 * half, "{low} {sigma} {high}");
        // a single figure gets a narrower interval, the same seed the same one
        let (one_low, one_high) = plain_interval(&y, super::tail(1).unwrap(), 11).unwrap();
        assert!(one_low > low && one_high < high);
        assert_eq!(plain_interval(&y, tail, 11).unwrap(), (low, high));
        assert!(super::tail(0).is_err());
        assert!(plain_interval(&y, 0.0, 11).is_err());
    }

    #[test]
    fn regression_spread_is_near_its_theory() {
        // y = 3 a + e over 200 samples: sigma near sqrt(10), spread near that over sqrt(2n)
        let mut random = ChaCha8Rng::seed_from_u64(5);
        let normal = Normal::new(0.0, 1.0).unwrap();
        let a: Vec<f64> = (0..200).map(|_| normal.sample(&mut random)).collect();
        let y: Vec<f64> = a.iter().map(|v| 3.0 * v + normal.sample(&mut random)).collect();
        let fit = fit(&y, std::slice::from_ref(&a)).unwrap();
        assert!((fit.sigma - 10f64.sqrt()).abs() < 0.5);
        let spread = regression_spread(&y, &[a], 9).unwrap();
        assert!(spread > 0.05 && spread < 0.4, "{spread}");
    }
}
