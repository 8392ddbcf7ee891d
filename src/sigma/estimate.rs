// ---------------------------------------------------------------------------
// sigma/estimate.rs : regression sigma on standardised mismatch draws
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Result};
use nalgebra::{DMatrix, DVector};

use crate::stats;
use rand::{RngExt, SeedableRng};
use rand_chacha::ChaCha8Rng;

// ---------------------------------------------------------------------------
// Method rules
// ---------------------------------------------------------------------------

/// Samples needed for every regressor kept in the fit.
pub const SAMPLES_PER_REGRESSOR: usize = 3;
/// Samples needed in all.
pub const MINIMUM_SAMPLES: usize = 3;
/// A regressor whose sample variance is below this share of its mean square is left out.
pub const FLAT_SHARE: f64 = 1e-24;
/// Redraws allowed to one bootstrap resample whose fit is singular.
pub const REDRAWS: usize = 10;

// ---------------------------------------------------------------------------
// Inputs
// ---------------------------------------------------------------------------

/// Standardised draws of one device variable: (printed - nominal) / sigma.
pub fn standardise(printed: &[f64], nominal: f64, sigma: f64) -> Result<Vec<f64>> {
    ensure!(sigma.is_finite() && sigma > 0.0, "device sigma {sigma} is not finite and positive");
    ensure!(nominal.is_finite(), "nominal {nominal} is not finite");
    ensure!(!printed.is_empty(), "no printed draws to standardise");
    if let Some(index) = printed.iter().position(|draw| !draw.is_finite()) {
        bail!("printed draw {index} is {}", printed[index]);
    }
    Ok(printed.iter().map(|draw| (draw - nominal) / sigma).collect())
}

/// One regressor: the standardised draws of a finger group summed over its
/// devices. Its population variance is `devices`.
#[derive(Clone, Debug)]
pub struct Regressor {
    pub name: String,
    pub sum: Vec<f64>,
    pub devices: usize,
}

/// Builds a regressor from the standardised draws of each member.
pub fn regressor(name: &str, members: &[Vec<f64>]) -> Result<Regressor> {
    let first = members.first().ok_or_else(|| anyhow!("regressor {name} has no members"))?;
    ensure!(!first.is_empty(), "regressor {name} has no draws");
    if let Some(member) = members.iter().position(|draws| draws.len() != first.len()) {
        bail!(
            "regressor {name}: member {member} has {} draws, member 0 has {}",
            members[member].len(),
            first.len()
        );
    }

    let mut sum = vec![0.0; first.len()];
    for draws in members {
        for (total, draw) in sum.iter_mut().zip(draws) {
            *total += draw;
        }
    }
    Ok(Regressor { name: name.to_string(), sum, devices: members.len() })
}

#[derive(Clone, Debug)]
pub struct Settings {
    pub resamples: usize,
    pub seed: u64,
}

// ---------------------------------------------------------------------------
// Result
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Estimate {
    /// Regression sigma.
    pub sigma: f64,
    /// Plain sample deviation (n - 1).
    pub plain: f64,
    /// Analytic spread of `sigma` (delta method).
    pub delta_spread: f64,
    /// Pairs-bootstrap spread of `sigma`.
    pub bootstrap_spread: f64,
    /// Bootstrap spread of `plain`.
    pub plain_bootstrap_spread: f64,
    pub r_squared: f64,
    /// Square root of SSE / (n - p - 1).
    pub residual_sigma: f64,
    pub samples: usize,
    /// Regressors in the fit.
    pub kept: Vec<String>,
    /// Regressors whose draws did not vary, left out.
    pub dropped: Vec<String>,
    /// Slope of each kept regressor, in units of the value per unit-variance regressor.
    pub coefficients: Vec<(String, f64)>,
    /// Bootstrap resamples drawn again because their fit was singular.
    pub redrawn: usize,
}

// ---------------------------------------------------------------------------
// Estimator
// ---------------------------------------------------------------------------

/// Regression sigma of `values` on the regressors, with the plain sigma and spreads.
pub fn estimate(values: &[f64], regressors: &[Regressor], settings: &Settings) -> Result<Estimate> {
    let samples = values.len();
    ensure!(samples >= MINIMUM_SAMPLES, "{samples} samples; at least {MINIMUM_SAMPLES} are needed");
    if let Some(index) = values.iter().position(|value| !value.is_finite()) {
        bail!("value of sample {index} is {}", values[index]);
    }
    ensure!(
        settings.resamples >= 2,
        "{} bootstrap resamples; at least 2 are needed for a spread",
        settings.resamples
    );

    // unit-variance columns
    let mut kept = Vec::new();
    let mut dropped = Vec::new();
    let mut columns = Vec::new();
    for regressor in regressors {
        let name = &regressor.name;
        ensure!(regressor.devices > 0, "regressor {name} sums no devices");
        ensure!(
            regressor.sum.len() == samples,
            "regressor {name} has {} draws for {samples} values",
            regressor.sum.len()
        );
        if let Some(index) = regressor.sum.iter().position(|draw| !draw.is_finite()) {
            bail!("regressor {name}: draw of sample {index} is {}", regressor.sum[index]);
        }

        let scale = (regressor.devices as f64).sqrt();
        let column: Vec<f64> = regressor.sum.iter().map(|draw| draw / scale).collect();
        if flat(&column) {
            dropped.push(name.clone());
        } else {
            kept.push(name.clone());
            columns.push(column);
        }
    }

    let terms = kept.len();
    ensure!(
        samples >= SAMPLES_PER_REGRESSOR * terms,
        "{samples} samples for {terms} varying regressors; at least {} are needed",
        SAMPLES_PER_REGRESSOR * terms
    );

    // fit
    let fit = fit(values, &columns)?.ok_or_else(|| {
        anyhow!(
            "X'X is singular: the {terms} regressors are not independent over {samples} samples"
        )
    })?;
    let sigma = root(fit.variance, "regression")?;
    let plain = sample_variance(values).sqrt();
    let freedom = (samples - terms - 1) as f64;

    // delta-method spread
    let square_variance =
        4.0 * fit.residual_variance * fit.quadratic + 2.0 * fit.residual_variance.powi(2) / freedom;
    let delta_spread = if square_variance == 0.0 {
        0.0
    } else {
        ensure!(sigma > 0.0, "regression sigma is zero with a nonzero spread of its square");
        square_variance.sqrt() / (2.0 * sigma)
    };

    // bootstrap
    let replicates = bootstrap(values, &columns, settings)?;

    let total = squared_deviations(values);
    let r_squared = if total == 0.0 { 0.0 } else { 1.0 - fit.squared_error / total };

    Ok(Estimate {
        sigma,
        plain,
        delta_spread,
        bootstrap_spread: sample_variance(&replicates.regression).sqrt(),
        plain_bootstrap_spread: sample_variance(&replicates.plain).sqrt(),
        r_squared,
        residual_sigma: fit.residual_variance.sqrt(),
        samples,
        coefficients: kept.iter().cloned().zip(fit.slopes.iter().copied()).collect(),
        kept,
        dropped,
        redrawn: replicates.redrawn,
    })
}

// ---------------------------------------------------------------------------
// Least squares
// ---------------------------------------------------------------------------

struct Fit {
    slopes: Vec<f64>,
    /// Sum of squared slopes plus the residual variance less its bias.
    variance: f64,
    residual_variance: f64,
    squared_error: f64,
    /// b' C b, with C the slope block of (X'X)^-1.
    quadratic: f64,
}

/// OLS on an intercept and the columns; None where X'X is singular.
fn fit(values: &[f64], columns: &[Vec<f64>]) -> Result<Option<Fit>> {
    let samples = values.len();
    let terms = columns.len();

    // intercept only
    if terms == 0 {
        let variance = sample_variance(values);
        return Ok(Some(Fit {
            slopes: Vec::new(),
            variance,
            residual_variance: variance,
            squared_error: squared_deviations(values),
            quadratic: 0.0,
        }));
    }

    // design matrix
    let x = DMatrix::from_fn(samples, terms + 1, |row, column| {
        if column == 0 {
            1.0
        } else {
            columns[column - 1][row]
        }
    });
    let Some(solution) = stats::solve(&x, values) else {
        return Ok(None);
    };
    let coefficients = &solution.coefficients;
    let inverse = &solution.unscaled;
    let squared_error = solution.squared_error;
    let residual_variance = squared_error / (samples - terms - 1) as f64;

    // slope block
    let slopes: Vec<f64> = coefficients.iter().skip(1).copied().collect();
    let block = inverse.view((1, 1), (terms, terms));
    let trace = block.trace();
    let slope_vector = DVector::from_column_slice(&slopes);
    let quadratic = slope_vector.dot(&(block * &slope_vector));

    let explained: f64 = slopes.iter().map(|slope| slope * slope).sum();
    let variance = explained + residual_variance - residual_variance * trace;
    ensure!(variance.is_finite(), "regression variance is {variance}");

    Ok(Some(Fit { slopes, variance, residual_variance, squared_error, quadratic }))
}

// ---------------------------------------------------------------------------
// Pairs bootstrap
// ---------------------------------------------------------------------------

struct Replicates {
    regression: Vec<f64>,
    plain: Vec<f64>,
    redrawn: usize,
}

fn bootstrap(values: &[f64], columns: &[Vec<f64>], settings: &Settings) -> Result<Replicates> {
    let samples = values.len();
    let mut rng = ChaCha8Rng::seed_from_u64(settings.seed);
    let mut replicates = Replicates {
        regression: Vec::with_capacity(settings.resamples),
        plain: Vec::with_capacity(settings.resamples),
        redrawn: 0,
    };

    for resample in 0..settings.resamples {
        // A resample whose fit is singular is drawn again, at most REDRAWS
        // times, and then the estimate fails rather than draw without end.
        let mut attempts = 0;
        loop {
            let rows: Vec<usize> = (0..samples).map(|_| rng.random_range(0..samples)).collect();
            let picked: Vec<f64> = rows.iter().map(|&row| values[row]).collect();
            let picked_columns: Vec<Vec<f64>> = columns
                .iter()
                .map(|column| rows.iter().map(|&row| column[row]).collect())
                .collect();

            if let Some(fit) = fit(&picked, &picked_columns)? {
                replicates
                    .regression
                    .push(root(fit.variance, &format!("bootstrap resample {resample}"))?);
                replicates.plain.push(sample_variance(&picked).sqrt());
                break;
            }
            attempts += 1;
            replicates.redrawn += 1;
            ensure!(
                attempts <= REDRAWS,
                "bootstrap resample {resample}: X'X singular in {attempts} draws"
            );
        }
    }
    Ok(replicates)
}

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

fn squared_deviations(values: &[f64]) -> f64 {
    let centre = mean(values);
    values.iter().map(|value| (value - centre).powi(2)).sum()
}

/// Sample variance with n - 1.
fn sample_variance(values: &[f64]) -> f64 {
    squared_deviations(values) / (values.len() - 1) as f64
}

/// Draws that do not vary: zero sample variance, or a negligible share of the mean square.
fn flat(column: &[f64]) -> bool {
    let variance = sample_variance(column);
    let mean_square = column.iter().map(|draw| draw * draw).sum::<f64>() / column.len() as f64;
    variance == 0.0 || variance < FLAT_SHARE * mean_square
}

/// Square root of a variance that must not be negative; never clamped.
fn root(variance: f64, what: &str) -> Result<f64> {
    ensure!(
        variance.is_finite() && variance >= 0.0,
        "{what} variance is {variance}; a sigma needs a finite variance of at least zero"
    );
    Ok(variance.sqrt())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use rand_distr::{Distribution, Normal};

    const SAMPLES: usize = 16;
    const NOMINAL: f64 = -0.012;
    const DEVICE_SIGMA: f64 = 0.0554;

    fn settings(seed: u64) -> Settings {
        Settings { resamples: 200, seed }
    }

    /// Column of the Sylvester Hadamard matrix of order 16.
    fn hadamard(column: usize) -> Vec<f64> {
        (0..SAMPLES)
            .map(|row| if (row & column).count_ones().is_multiple_of(2) { 1.0 } else { -1.0 })
            .collect()
    }

    fn printed(draws: &[f64]) -> Vec<f64> {
        draws.iter().map(|draw| NOMINAL + DEVICE_SIGMA * draw).collect()
    }

    fn dot(left: &[f64], right: &[f64]) -> f64 {
        left.iter().zip(right).map(|(a, b)| a * b).sum()
    }

    fn normals(rng: &mut ChaCha8Rng, count: usize) -> Vec<f64> {
        let normal = Normal::new(0.0, 1.0).unwrap();
        (0..count).map(|_| normal.sample(rng)).collect()
    }

    fn deviation(values: &[f64]) -> f64 {
        sample_variance(values).sqrt()
    }

    // -----------------------------------------------------------------------
    // Orthogonal design
    // -----------------------------------------------------------------------

    /// Values 2 + 3 r1 + 1 r2 + 4 r3, with r3 the finger group of columns 8
    /// and 3, and a residual orthogonal to every column.
    fn orthogonal_values() -> Vec<f64> {
        let (first, second) = (hadamard(1), hadamard(2));
        let (finger, other) = (hadamard(8), hadamard(3));
        let (five, six, seven) = (hadamard(5), hadamard(6), hadamard(7));
        (0..SAMPLES)
            .map(|k| {
                let group = (finger[k] + other[k]) / 2f64.sqrt();
                let residual = 0.3 * five[k] - 0.2 * six[k] + 0.1 * seven[k];
                2.0 + 3.0 * first[k] + 1.0 * second[k] + 4.0 * group + residual
            })
            .collect()
    }

    /// Regressors from printed draws; `finger_sigma` standardises one finger.
    fn orthogonal_regressors(finger_sigma: f64) -> Vec<Regressor> {
        let single = |name: &str, column| {
            let draws = standardise(&printed(&hadamard(column)), NOMINAL, DEVICE_SIGMA).unwrap();
            regressor(name, &[draws]).unwrap()
        };
        let fingers = [
            standardise(&printed(&hadamard(8)), NOMINAL, finger_sigma).unwrap(),
            standardise(&printed(&hadamard(3)), NOMINAL, DEVICE_SIGMA).unwrap(),
        ];
        vec![single("first", 1), single("second", 2), regressor("group", &fingers).unwrap()]
    }

    /// Closed forms of an orthogonal design: b = x.y / n, C = I / n.
    fn by_hand(values: &[f64]) -> (f64, f64, Vec<f64>) {
        let n = SAMPLES as f64;
        let group: Vec<f64> =
            hadamard(8).iter().zip(hadamard(3)).map(|(a, b)| (a + b) / 2f64.sqrt()).collect();
        let columns = [hadamard(1), hadamard(2), group];
        let slopes: Vec<f64> = columns.iter().map(|x| dot(x, values) / n).collect();

        let centre = mean(values);
        let squared_error: f64 = (0..SAMPLES)
            .map(|k| {
                let fitted = centre + (0..3).map(|i| slopes[i] * columns[i][k]).sum::<f64>();
                (values[k] - fitted).powi(2)
            })
            .sum();
        let residual_variance = squared_error / (n - 3.0 - 1.0);
        let explained: f64 = slopes.iter().map(|b| b * b).sum();
        let sigma = (explained + residual_variance - residual_variance * 3.0 / n).sqrt();

        let square_variance =
            4.0 * residual_variance * explained / n + 2.0 * residual_variance.powi(2) / (n - 4.0);
        (sigma, square_variance.sqrt() / (2.0 * sigma), slopes)
    }

    #[test]
    fn hand_calculation() {
        let values = orthogonal_values();
        let (sigma, spread, slopes) = by_hand(&values);
        let result = estimate(&values, &orthogonal_regressors(DEVICE_SIGMA), &settings(1)).unwrap();

        assert!((result.sigma - sigma).abs() < 1e-12, "{} against {sigma}", result.sigma);
        assert!((result.delta_spread - spread).abs() < 1e-12);
        for ((name, slope), (hand, known)) in
            result.coefficients.iter().zip(slopes.iter().zip([3.0, 1.0, 4.0]))
        {
            assert!((slope - hand).abs() < 1e-12, "{name}");
            assert!((slope - known).abs() < 1e-12, "{name}");
        }
        assert_eq!(result.kept, ["first", "second", "group"]);
        assert!(result.dropped.is_empty());
    }

    #[test]
    fn doubled_device_sigma_misses() {
        const MISS: f64 = 0.05;
        let values = orthogonal_values();
        let (sigma, _, _) = by_hand(&values);
        let result =
            estimate(&values, &orthogonal_regressors(2.0 * DEVICE_SIGMA), &settings(1)).unwrap();
        let miss = (result.sigma - sigma).abs() / sigma;
        assert!(miss > MISS, "a doubled finger sigma moved the estimate by only {miss}");
    }

    // -----------------------------------------------------------------------
    // Dropped regressors
    // -----------------------------------------------------------------------

    #[test]
    fn flat_regressor_dropped() {
        let mut rng = ChaCha8Rng::seed_from_u64(3);
        let draws = normals(&mut rng, 30);
        let noise = normals(&mut rng, 30);
        let values: Vec<f64> = draws.iter().zip(&noise).map(|(d, e)| 10.0 + 5.0 * d + e).collect();
        let varying = regressor("varying", &[draws]).unwrap();
        let zero = regressor("zero", &[vec![0.0; 30], vec![0.0; 30]]).unwrap();
        let constant = regressor("constant", &[vec![0.25; 30]]).unwrap();

        let some =
            estimate(&values, &[zero.clone(), varying, constant.clone()], &settings(1)).unwrap();
        assert_eq!(some.kept, ["varying"]);
        assert_eq!(some.dropped, ["zero", "constant"]);

        let none = estimate(&values, &[zero, constant], &settings(1)).unwrap();
        assert!(none.kept.is_empty() && none.coefficients.is_empty());
        assert_eq!(none.dropped, ["zero", "constant"]);
        assert_eq!(none.sigma, none.plain);
        assert_eq!(none.sigma, deviation(&values));
        assert_eq!(none.bootstrap_spread, none.plain_bootstrap_spread);
    }

    #[test]
    fn negative_variance_fails() {
        let mut rng = ChaCha8Rng::seed_from_u64(7);
        let draws: Vec<f64> = normals(&mut rng, 20).iter().map(|draw| 0.01 * draw).collect();
        let values = normals(&mut rng, 20);
        let error =
            estimate(&values, &[regressor("weak", &[draws]).unwrap()], &settings(1)).unwrap_err();
        assert!(error.to_string().contains("variance is -"), "{error}");
    }

    // -----------------------------------------------------------------------
    // Samples a regressor
    // -----------------------------------------------------------------------

    #[test]
    fn three_samples_a_regressor() {
        let data = |samples: usize| {
            let mut rng = ChaCha8Rng::seed_from_u64(4);
            let first = normals(&mut rng, samples);
            let second = normals(&mut rng, samples);
            let noise = normals(&mut rng, samples);
            let values: Vec<f64> =
                (0..samples).map(|k| 5.0 + 2.0 * first[k] + second[k] + 0.01 * noise[k]).collect();
            let regressors = vec![
                regressor("first", &[first]).unwrap(),
                regressor("second", &[second]).unwrap(),
            ];
            estimate(&values, &regressors, &settings(1))
        };
        assert!(data(6).is_ok());
        assert!(data(5).is_err());
    }

    // -----------------------------------------------------------------------
    // Garbled input
    // -----------------------------------------------------------------------

    #[test]
    fn garbled_input_fails() {
        let draws = vec![1.2, -0.8, 0.3, -1.5, 0.9, -0.4];
        let values = vec![3.5, -0.7, 1.5, -2.1, 2.9, 0.2];
        let good = [regressor("good", std::slice::from_ref(&draws)).unwrap()];
        let run =
            |values: &[f64], regressors: &[Regressor]| estimate(values, regressors, &settings(1));
        run(&values, &good).unwrap();

        // values
        let mut not_a_number = values.clone();
        not_a_number[2] = f64::NAN;
        assert!(run(&not_a_number, &good).is_err());
        assert!(run(&[], &[]).is_err());
        assert!(run(&values[..2], &[]).is_err());

        // draws
        let mut infinite = draws.clone();
        infinite[1] = f64::INFINITY;
        assert!(standardise(&infinite, 0.0, 1.0).is_err());
        let infinite_sum = Regressor { name: "infinite".into(), sum: infinite, devices: 1 };
        assert!(run(&values, &[infinite_sum]).is_err());
        assert!(standardise(&[], 0.0, 1.0).is_err());

        // lengths
        assert!(regressor("ragged", &[draws.clone(), draws[..5].to_vec()]).is_err());
        assert!(regressor("empty", &[]).is_err());
        assert!(regressor("no draws", &[Vec::new()]).is_err());
        assert!(run(&values[..4], &good).is_err());
        let no_devices = Regressor { devices: 0, ..good[0].clone() };
        assert!(run(&values, &[no_devices]).is_err());

        // device sigma
        for sigma in [0.0, -0.05, f64::NAN, f64::INFINITY] {
            assert!(standardise(&draws, 0.0, sigma).is_err(), "sigma {sigma}");
        }

        // settings
        let single = Settings { resamples: 1, seed: 1 };
        assert!(estimate(&values, &good, &single).is_err());

        // singular: one regressor twice
        let twin = Regressor { name: "twin".into(), ..good[0].clone() };
        assert!(run(&values, &[good[0].clone(), twin]).is_err());
    }

    // -----------------------------------------------------------------------
    // Delta-method spread
    // -----------------------------------------------------------------------

    /// Architecture figure: sigma 61.2, residual 4.0, one dominant slope.
    #[test]
    fn delta_spread_worked_figure() {
        for (samples, expected) in [(50, 0.565), (200, 0.283)] {
            let x: Vec<f64> = (0..samples).map(|k| if k % 2 == 0 { 1.0 } else { -1.0 }).collect();

            // residual orthogonal to the intercept and x, scaled to deviation 4
            let mut residual: Vec<f64> = (0..samples).map(|k| ((k * 7919) % 13) as f64).collect();
            for basis in [vec![1.0; samples], x.clone()] {
                let share = dot(&residual, &basis) / dot(&basis, &basis);
                residual.iter_mut().zip(&basis).for_each(|(r, b)| *r -= share * b);
            }
            let freedom = (samples - 2) as f64;
            let scale = (16.0 * freedom / dot(&residual, &residual)).sqrt();

            let slope = (61.2f64.powi(2) - 16.0 + 16.0 / samples as f64).sqrt();
            let values: Vec<f64> =
                (0..samples).map(|k| 300.0 + slope * x[k] + scale * residual[k]).collect();
            let result = estimate(&values, &[regressor("x", &[x]).unwrap()], &settings(1)).unwrap();

            assert!((result.sigma - 61.2).abs() < 1e-9);
            assert!((result.residual_sigma - 4.0).abs() < 1e-9);
            assert!((result.delta_spread - expected).abs() < 0.005, "{}", result.delta_spread);
        }
    }

    /// Spread of 400 estimates from a known model against the mean delta spread.
    #[test]
    fn delta_spread_against_simulation() {
        const DATA_SETS: usize = 400;
        const AGREEMENT: f64 = 0.2;
        let quick = Settings { resamples: 10, seed: 1 };

        for samples in [50, 200] {
            let mut rng = ChaCha8Rng::seed_from_u64(5);
            let mut sigmas = Vec::with_capacity(DATA_SETS);
            let mut spreads = Vec::with_capacity(DATA_SETS);

            for _ in 0..DATA_SETS {
                let fingers: Vec<Vec<f64>> = (0..4).map(|_| normals(&mut rng, samples)).collect();
                let second = normals(&mut rng, samples);
                let third = normals(&mut rng, samples);
                let noise = normals(&mut rng, samples);
                let group = regressor("group", &fingers).unwrap();
                let values: Vec<f64> = (0..samples)
                    .map(|k| {
                        500.0
                            + 30.0 * group.sum[k]
                            + 8.0 * second[k]
                            + 3.0 * third[k]
                            + 4.0 * noise[k]
                    })
                    .collect();
                let regressors = [
                    group,
                    regressor("second", &[second]).unwrap(),
                    regressor("third", &[third]).unwrap(),
                ];

                let result = estimate(&values, &regressors, &quick).unwrap();
                sigmas.push(result.sigma);
                spreads.push(result.delta_spread);
            }

            let simulated = deviation(&sigmas);
            let analytic = mean(&spreads);
            let ratio = simulated / analytic;
            assert!((ratio - 1.0).abs() < AGREEMENT, "n {samples}: {simulated} against {analytic}");
        }
    }

    // -----------------------------------------------------------------------
    // Bootstrap
    // -----------------------------------------------------------------------

    #[test]
    fn bootstrap_repeatable() {
        let mut rng = ChaCha8Rng::seed_from_u64(6);
        let draws = normals(&mut rng, 50);
        let noise = normals(&mut rng, 50);
        let values: Vec<f64> = draws.iter().zip(&noise).map(|(d, e)| 60.0 * d + 4.0 * e).collect();
        let regressors = [regressor("x", &[draws]).unwrap()];

        let first = estimate(&values, &regressors, &settings(11)).unwrap();
        let again = estimate(&values, &regressors, &settings(11)).unwrap();
        let other = estimate(&values, &regressors, &settings(12)).unwrap();

        assert_eq!(first.bootstrap_spread, again.bootstrap_spread);
        assert_eq!(first.plain_bootstrap_spread, again.plain_bootstrap_spread);
        assert_ne!(first.bootstrap_spread, other.bootstrap_spread);
        assert_ne!(first.plain_bootstrap_spread, other.plain_bootstrap_spread);
        assert_eq!(first.sigma, other.sigma);
    }
}
