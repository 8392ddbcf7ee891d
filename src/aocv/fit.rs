// ---------------------------------------------------------------------------
// aocv/fit.rs : depth fits and derates of one cell's chains
// ---------------------------------------------------------------------------

use anyhow::{bail, ensure, Result};

/// Depths of the written derate tables.
pub const TABLE_DEPTHS: [usize; 18] = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 24, 32];

/// Sigmas a derate is taken at: 1 plus or minus three sigma over the mean.
pub const SIGMAS: f64 = 3.0;

// ---------------------------------------------------------------------------
// Chain figures
// ---------------------------------------------------------------------------

/// One chain's path delay over its samples, ps.
#[derive(Clone, Debug, PartialEq)]
pub struct ChainFigure {
    pub depth: usize,
    pub launch_rise: bool,
    pub samples: usize,
    pub regressors: usize,
    pub mean: f64,
    /// Regression sigma and its delta-method spread.
    pub sigma: f64,
    pub spread: f64,
    /// Plain sample deviation and its bootstrap spread.
    pub plain: f64,
    pub plain_spread: f64,
    pub r_squared: f64,
}

pub fn edge_word(launch_rise: bool) -> &'static str {
    if launch_rise {
        "rise"
    } else {
        "fall"
    }
}

// ---------------------------------------------------------------------------
// Weighted straight line
// ---------------------------------------------------------------------------

/// y = intercept + slope x, fitted with weights one over each y's variance.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Line {
    pub intercept: f64,
    pub slope: f64,
    /// Variances of intercept and slope and their covariance.
    pub intercept_variance: f64,
    pub slope_variance: f64,
    pub covariance: f64,
    /// Weighted squared residuals, chi-square on n - 2 degrees of freedom.
    pub chi_square: f64,
}

impl Line {
    /// Value at `x` and its standard error.
    pub fn at(&self, x: f64) -> (f64, f64) {
        let value = self.intercept + self.slope * x;
        let variance = self.intercept_variance + 2.0 * x * self.covariance + x * x * self.slope_variance;
        (value, variance.max(0.0).sqrt())
    }
}

pub fn weighted_line(x: &[f64], y: &[f64], variance: &[f64]) -> Result<Line> {
    ensure!(x.len() == y.len() && x.len() == variance.len(), "{} depths, {} values and {} variances", x.len(), y.len(), variance.len());
    ensure!(x.len() >= 2, "{} points; a line needs two", x.len());
    for k in 0..x.len() {
        ensure!(x[k].is_finite() && y[k].is_finite(), "point {k} is ({}, {})", x[k], y[k]);
        ensure!(variance[k].is_finite() && variance[k] > 0.0, "point {k} has variance {}; a weight needs a finite variance above zero", variance[k]);
    }

    // sums
    let (mut s, mut sx, mut sxx, mut sy, mut sxy) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for k in 0..x.len() {
        let w = 1.0 / variance[k];
        s += w;
        sx += w * x[k];
        sxx += w * x[k] * x[k];
        sy += w * y[k];
        sxy += w * x[k] * y[k];
    }
    let determinant = s * sxx - sx * sx;
    if !(determinant > 1e-12 * s * sxx) {
        bail!("the depths {x:?} do not spread, so no slope can be fitted");
    }
    let slope = (s * sxy - sx * sy) / determinant;
    let intercept = (sxx * sy - sx * sxy) / determinant;
    let chi_square = (0..x.len()).map(|k| (y[k] - intercept - slope * x[k]).powi(2) / variance[k]).sum();
    Ok(Line {
        intercept,
        slope,
        intercept_variance: sxx / determinant,
        slope_variance: s / determinant,
        covariance: -sx / determinant,
        chi_square,
    })
}

// ---------------------------------------------------------------------------
// Depth fits
// ---------------------------------------------------------------------------

/// Mean and variance of one launching edge's path delay against depth.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DepthFit {
    pub launch_rise: bool,
    /// ps against stages
    pub mean: Line,
    /// ps² against stages
    pub variance: Line,
}

/// The mean is weighted by its sampling variance sigma²/n, and the variance
/// by that of sigma² from the regression's spread, (2 sigma spread)².
pub fn depth_fit(chains: &[ChainFigure], launch_rise: bool) -> Result<DepthFit> {
    let own: Vec<&ChainFigure> = chains.iter().filter(|c| c.launch_rise == launch_rise).collect();
    let depths: Vec<f64> = own.iter().map(|c| c.depth as f64).collect();
    for chain in &own {
        ensure!(chain.samples >= 2, "depth {}: {} samples", chain.depth, chain.samples);
        ensure!(chain.sigma > 0.0 && chain.spread > 0.0, "depth {}: sigma {} ps with spread {} ps gives no weight", chain.depth, chain.sigma, chain.spread);
    }
    let means: Vec<f64> = own.iter().map(|c| c.mean).collect();
    let mean_variances: Vec<f64> = own.iter().map(|c| c.sigma * c.sigma / c.samples as f64).collect();
    let variances: Vec<f64> = own.iter().map(|c| c.sigma * c.sigma).collect();
    let variance_variances: Vec<f64> = own.iter().map(|c| (2.0 * c.sigma * c.spread).powi(2)).collect();
    let edge = edge_word(launch_rise);
    Ok(DepthFit {
        launch_rise,
        mean: weighted_line(&depths, &means, &mean_variances).map_err(|e| e.context(format!("{edge} launch mean")))?,
        variance: weighted_line(&depths, &variances, &variance_variances).map_err(|e| e.context(format!("{edge} launch variance")))?,
    })
}

/// Three sigma over the mean at one depth, with its spread from both fits'
/// standard errors. A variance at or below zero gives NaN, never a clamp.
pub fn ratio(fit: &DepthFit, depth: usize) -> (f64, f64) {
    let (mean, mean_error) = fit.mean.at(depth as f64);
    let (variance, variance_error) = fit.variance.at(depth as f64);
    if !(variance > 0.0 && mean > 0.0) {
        return (f64::NAN, f64::NAN);
    }
    let ratio = SIGMAS * variance.sqrt() / mean;
    let relative = ((variance_error / (2.0 * variance)).powi(2) + (mean_error / mean).powi(2)).sqrt();
    (ratio, ratio * relative)
}

// ---------------------------------------------------------------------------
// Derates
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Derate {
    pub depth: usize,
    pub late: f64,
    pub early: f64,
    /// Spread of the late and early derate alike.
    pub spread: f64,
    /// Launching edge whose ratio was taken.
    pub launch_rise: bool,
}

/// The (ratio, spread, launching edge) with the larger ratio, or NaN where
/// a ratio of either edge is not finite.
pub fn larger_ratio(ratios: &[(f64, f64, bool)]) -> (f64, f64, bool) {
    if ratios.iter().any(|(ratio, _, _)| !ratio.is_finite()) {
        return (f64::NAN, f64::NAN, ratios[0].2);
    }
    let mut best = ratios[0];
    for &candidate in &ratios[1..] {
        if candidate.0 > best.0 {
            best = candidate;
        }
    }
    best
}

/// Late 1 + 3σ/mean and early 1 - 3σ/mean at each depth, from the launching
/// edge with the larger ratio. A ratio that is not finite on either edge
/// gives a derate that is not finite.
pub fn derates(fits: &[DepthFit], depths: &[usize]) -> Result<Vec<Derate>> {
    ensure!(!fits.is_empty(), "no depth fits");
    let mut found = Vec::new();
    for &depth in depths {
        let ratios: Vec<(f64, f64, bool)> = fits.iter().map(|fit| {
            let (ratio, spread) = ratio(fit, depth);
            (ratio, spread, fit.launch_rise)
        }).collect();
        let chosen = larger_ratio(&ratios);
        found.push(Derate { depth, late: 1.0 + chosen.0, early: 1.0 - chosen.0, spread: chosen.1, launch_rise: chosen.2 });
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn chain(depth: usize, launch_rise: bool, mean: f64, sigma: f64) -> ChainFigure {
        ChainFigure { depth, launch_rise, samples: 50, regressors: 4, mean, sigma, spread: 0.05 * sigma, plain: sigma, plain_spread: 0.1 * sigma, r_squared: 0.99 }
    }

    #[test]
    fn line_against_a_hand_fit() {
        // weights 1, 1, 0.5, 0.25
        let line = weighted_line(&[1.0, 2.0, 4.0, 8.0], &[3.0, 5.0, 9.5, 16.0], &[1.0, 1.0, 2.0, 4.0]).unwrap();
        let (s, sx, sxx, sy, sxy) = (2.75, 7.0, 29.0, 3.0 + 5.0 + 4.75 + 4.0, 3.0 + 10.0 + 19.0 + 32.0);
        let determinant: f64 = s * sxx - sx * sx;
        assert!((line.slope - (s * sxy - sx * sy) / determinant).abs() < 1e-12);
        assert!((line.intercept - (sxx * sy - sx * sxy) / determinant).abs() < 1e-12);
        assert!((line.slope_variance - s / determinant).abs() < 1e-12);
        // an exact line has no residual and recovers its coefficients
        let exact = weighted_line(&[1.0, 2.0, 4.0, 8.0], &[3.0, 5.0, 9.0, 17.0], &[1.0, 4.0, 9.0, 2.0]).unwrap();
        assert!((exact.slope - 2.0).abs() < 1e-12 && (exact.intercept - 1.0).abs() < 1e-12 && exact.chi_square < 1e-20);
        let (value, error) = exact.at(3.0);
        assert!((value - 7.0).abs() < 1e-12 && error > 0.0);
    }

    #[test]
    fn line_refuses_bad_points() {
        assert!(weighted_line(&[1.0], &[1.0], &[1.0]).is_err());
        assert!(weighted_line(&[2.0, 2.0], &[1.0, 2.0], &[1.0, 1.0]).is_err());
        assert!(weighted_line(&[1.0, 2.0], &[1.0, f64::NAN], &[1.0, 1.0]).is_err());
        assert!(weighted_line(&[1.0, 2.0], &[1.0, 2.0], &[1.0, 0.0]).is_err());
        assert!(weighted_line(&[1.0, 2.0], &[1.0, 2.0], &[1.0]).is_err());
    }

    /// Local variation: mean and variance both grow as the depth.
    fn local(launch_rise: bool, scale: f64) -> Vec<ChainFigure> {
        [1, 2, 4, 8].iter().map(|&n| chain(n, launch_rise, 30.0 * n as f64, scale * (n as f64).sqrt())).collect()
    }

    #[test]
    fn local_chains_give_a_falling_late_derate() {
        let fit = depth_fit(&local(true, 1.2), true).unwrap();
        assert!((fit.variance.slope - 1.44).abs() < 1e-9 && fit.variance.intercept.abs() < 1e-9);
        let found = derates(&[fit], &TABLE_DEPTHS).unwrap();
        // 3 * 1.2 / 30 / sqrt(N)
        for derate in &found {
            let expected = 0.12 / (derate.depth as f64).sqrt();
            assert!((derate.late - 1.0 - expected).abs() < 1e-9, "{derate:?}");
            assert!((1.0 - derate.early - expected).abs() < 1e-9);
        }
        assert!(found.windows(2).all(|pair| pair[1].late < pair[0].late));
    }

    #[test]
    fn larger_ratio_edge_either_order() {
        for (first, second) in [(1.0, 1.5), (1.5, 1.0)] {
            let mut chains = local(true, first);
            chains.extend(local(false, second));
            let fits = [depth_fit(&chains, true).unwrap(), depth_fit(&chains, false).unwrap()];
            let found = derates(&fits, &[3]).unwrap();
            assert!((found[0].late - 1.0 - 0.15 / 3f64.sqrt()).abs() < 1e-9);
            assert_eq!(found[0].launch_rise, first > second);
        }
    }

    #[test]
    fn negative_variance_is_not_finite() {
        let mut fit = depth_fit(&local(true, 1.0), true).unwrap();
        fit.variance.intercept = -2.0;
        let found = derates(&[fit], &[1, 4]).unwrap();
        assert!(!found[0].late.is_finite() && !found[0].early.is_finite());
        assert!(found[1].late.is_finite());
    }

    #[test]
    fn chain_without_spread_fails() {
        let mut chains = local(true, 1.0);
        chains[2].spread = 0.0;
        assert!(depth_fit(&chains, true).is_err());
        assert!(depth_fit(&chains, false).is_err());
    }
}
