// ---------------------------------------------------------------------------
// stats/mod.rs : ordinary least squares with Table II figures
// ---------------------------------------------------------------------------

pub mod numpy;

use anyhow::{anyhow, bail, ensure, Result};
use nalgebra::{DMatrix, DVector};
use statrs::distribution::{ChiSquared, ContinuousCDF, FisherSnedecor, StudentsT};

/// Share of a column's norm lying outside the columns before it, below which X'X is singular.
pub const RANK_TOLERANCE: f64 = 1e-10;
/// Two-sided level of every interval.
pub const LEVEL: f64 = 0.95;

// ---------------------------------------------------------------------------
// Solution
// ---------------------------------------------------------------------------

/// Coefficients of a full-rank fit and its unscaled covariance (X'X)^-1.
#[derive(Clone, Debug)]
pub struct Solution {
    pub coefficients: DVector<f64>,
    pub unscaled: DMatrix<f64>,
    pub squared_error: f64,
}

/// First column of `x` whose diagonal in R shows it lies within the span of those before it.
fn first_dependent(x: &DMatrix<f64>, r: &DMatrix<f64>) -> Option<usize> {
    (0..x.ncols()).find(|&column| {
        let norm = x.column(column).norm();
        norm == 0.0 || r[(column, column)].abs() <= RANK_TOLERANCE * norm
    })
}

/// Column of `x` that lies within the span of those before it, if any.
pub fn dependent_column(x: &DMatrix<f64>) -> Option<usize> {
    first_dependent(x, &x.clone().qr().r())
}

/// Least squares of `y` on the columns of `x` by one QR; None where X'X is singular.
pub fn solve(x: &DMatrix<f64>, y: &[f64]) -> Option<Solution> {
    if x.nrows() != y.len() || x.nrows() < x.ncols() {
        return None;
    }
    let qr = x.clone().qr();
    let r = qr.r();
    if first_dependent(x, &r).is_some() {
        return None;
    }
    let y = DVector::from_column_slice(y);
    let coefficients = r.solve_upper_triangular(&(qr.q().transpose() * &y))?;
    let r_inverse = r.solve_upper_triangular(&DMatrix::identity(x.ncols(), x.ncols()))?;
    let unscaled = &r_inverse * r_inverse.transpose();
    let squared_error = (&y - x * &coefficients).norm_squared();
    Some(Solution { coefficients, unscaled, squared_error })
}

// ---------------------------------------------------------------------------
// Student's t
// ---------------------------------------------------------------------------

fn students_t(freedom: usize) -> Result<StudentsT> {
    ensure!(freedom > 0, "no residual degrees of freedom");
    StudentsT::new(0.0, 1.0, freedom as f64).map_err(|e| anyhow!("Student's t with {freedom} degrees of freedom: {e}"))
}

/// Two-sided Prob>|t|.
pub fn two_sided_p(t_ratio: f64, freedom: usize) -> Result<f64> {
    ensure!(!t_ratio.is_nan(), "t ratio is not a number");
    Ok(2.0 * students_t(freedom)?.sf(t_ratio.abs()))
}

/// Quantile of Student's t at `probability`.
pub fn t_quantile(probability: f64, freedom: usize) -> Result<f64> {
    ensure!(probability > 0.0 && probability < 1.0, "probability {probability} is not inside (0, 1)");
    Ok(students_t(freedom)?.inverse_cdf(probability))
}

// ---------------------------------------------------------------------------
// Fit
// ---------------------------------------------------------------------------

/// One regressor of a fit with an intercept.
#[derive(Clone, Debug)]
pub struct Column {
    pub name: String,
    pub values: Vec<f64>,
}

impl Column {
    pub fn new(name: &str, values: Vec<f64>) -> Column {
        Column { name: name.to_string(), values }
    }
}

#[derive(Clone, Debug)]
pub struct Term {
    pub name: String,
    pub estimate: f64,
    pub std_error: f64,
    pub t_ratio: f64,
    pub p_value: f64,
    pub lower: f64,
    pub upper: f64,
}

/// An ordinary least-squares fit with an intercept, in the figures of a JMP fit table.
#[derive(Clone, Debug)]
pub struct Fit {
    pub terms: Vec<Term>,
    pub r_squared: f64,
    pub r_squared_adj: f64,
    pub root_mean_square_error: f64,
    pub mean_of_response: f64,
    pub observations: usize,
    /// Residual degrees of freedom.
    pub freedom: usize,
    pub squared_error: f64,
    /// (X'X)^-1, in the order of `terms`.
    pub unscaled: DMatrix<f64>,
}

/// A linear combination of coefficients with its standard error and interval.
#[derive(Clone, Copy, Debug)]
pub struct Combination {
    pub estimate: f64,
    pub std_error: f64,
    pub lower: f64,
    pub upper: f64,
}

/// Fits `response` on an intercept and `columns`.
pub fn ols(response: &[f64], columns: &[Column]) -> Result<Fit> {
    let observations = response.len();
    let parameters = columns.len() + 1;
    ensure!(observations > 0, "no observations");
    if let Some(row) = response.iter().position(|value| !value.is_finite()) {
        bail!("response of observation {row} is {}", response[row]);
    }
    for column in columns {
        ensure!(
            column.values.len() == observations,
            "term {} has {} values for {observations} observations",
            column.name,
            column.values.len()
        );
        if let Some(row) = column.values.iter().position(|value| !value.is_finite()) {
            bail!("term {}: observation {row} is {}", column.name, column.values[row]);
        }
    }
    ensure!(
        observations > parameters,
        "{observations} observations for {parameters} terms leave no residual degrees of freedom"
    );

    // design matrix
    let x = DMatrix::from_fn(observations, parameters, |row, term| if term == 0 { 1.0 } else { columns[term - 1].values[row] });
    let names: Vec<&str> = std::iter::once("Intercept").chain(columns.iter().map(|c| c.name.as_str())).collect();
    let Some(solution) = solve(&x, response) else {
        let term = dependent_column(&x).map_or("none named", |k| names[k]);
        bail!("X'X is singular: term {term} is constant or a linear combination of the terms before it");
    };

    // residual
    let freedom = observations - parameters;
    let mean_of_response = response.iter().sum::<f64>() / observations as f64;
    let total_squares: f64 = response.iter().map(|value| (value - mean_of_response).powi(2)).sum();
    ensure!(total_squares > 0.0, "the response never varies, so R² is undefined");
    let residual_variance = solution.squared_error / freedom as f64;
    ensure!(residual_variance > 0.0, "the fit is exact, so it has no standard errors");

    // terms
    let quantile = t_quantile(0.5 + LEVEL / 2.0, freedom)?;
    let mut terms = Vec::with_capacity(parameters);
    for (k, name) in names.iter().enumerate() {
        let estimate = solution.coefficients[k];
        let std_error = (residual_variance * solution.unscaled[(k, k)]).sqrt();
        let t_ratio = estimate / std_error;
        terms.push(Term {
            name: name.to_string(),
            estimate,
            std_error,
            t_ratio,
            p_value: two_sided_p(t_ratio, freedom)?,
            lower: estimate - quantile * std_error,
            upper: estimate + quantile * std_error,
        });
    }

    let r_squared = 1.0 - solution.squared_error / total_squares;
    let r_squared_adj = 1.0 - (1.0 - r_squared) * (observations - 1) as f64 / freedom as f64;
    Ok(Fit {
        terms,
        r_squared,
        r_squared_adj,
        root_mean_square_error: residual_variance.sqrt(),
        mean_of_response,
        observations,
        freedom,
        squared_error: solution.squared_error,
        unscaled: solution.unscaled,
    })
}

impl Fit {
    pub fn term(&self, name: &str) -> Result<&Term> {
        self.terms.iter().find(|t| t.name == name).ok_or_else(|| anyhow!("the fit has no term {name}"))
    }

    /// Sum of `weights` times the coefficients, in the order of `terms`.
    pub fn combination(&self, weights: &[f64]) -> Result<Combination> {
        ensure!(weights.len() == self.terms.len(), "{} weights for {} terms", weights.len(), self.terms.len());
        let w = DVector::from_column_slice(weights);
        let estimate: f64 = self.terms.iter().zip(weights).map(|(t, w)| t.estimate * w).sum();
        let variance = self.root_mean_square_error.powi(2) * w.dot(&(&self.unscaled * &w));
        let std_error = variance.sqrt();
        let quantile = t_quantile(0.5 + LEVEL / 2.0, self.freedom)?;
        Ok(Combination { estimate, std_error, lower: estimate - quantile * std_error, upper: estimate + quantile * std_error })
    }
}

// ---------------------------------------------------------------------------
// F tests
// ---------------------------------------------------------------------------

fn fisher(numerator: usize, denominator: usize) -> Result<FisherSnedecor> {
    ensure!(numerator > 0 && denominator > 0, "F with {numerator} and {denominator} degrees of freedom");
    FisherSnedecor::new(numerator as f64, denominator as f64).map_err(|e| anyhow!("F with {numerator} and {denominator} degrees of freedom: {e}"))
}

/// Quantile of F at `probability`.
pub fn f_quantile(probability: f64, numerator: usize, denominator: usize) -> Result<f64> {
    ensure!(probability > 0.0 && probability < 1.0, "probability {probability} is not inside (0, 1)");
    Ok(fisher(numerator, denominator)?.inverse_cdf(probability))
}

/// Quantile of chi-squared at `probability`.
pub fn chi_squared_quantile(probability: f64, freedom: usize) -> Result<f64> {
    ensure!(probability > 0.0 && probability < 1.0, "probability {probability} is not inside (0, 1)");
    ensure!(freedom > 0, "chi-squared with no degrees of freedom");
    let distribution = ChiSquared::new(freedom as f64).map_err(|e| anyhow!("chi-squared with {freedom} degrees of freedom: {e}"))?;
    Ok(distribution.inverse_cdf(probability))
}

/// Mean and sample standard deviation of a normal sample, each with its 95% interval.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub count: usize,
    pub mean: f64,
    pub mean_lower: f64,
    pub mean_upper: f64,
    pub sigma: f64,
    pub sigma_lower: f64,
    pub sigma_upper: f64,
}

/// Student's t interval of the mean and chi-squared interval of the sigma.
pub fn spread(values: &[f64]) -> Result<Spread> {
    let count = values.len();
    ensure!(count >= 2, "{count} values give no spread");
    if let Some(k) = values.iter().position(|v| !v.is_finite()) {
        bail!("value {k} is {}", values[k]);
    }
    let mean = values.iter().sum::<f64>() / count as f64;
    let freedom = count - 1;
    let squares: f64 = values.iter().map(|v| (v - mean).powi(2)).sum();
    let sigma = (squares / freedom as f64).sqrt();
    let half = t_quantile(0.975, freedom)? * sigma / (count as f64).sqrt();
    Ok(Spread {
        count,
        mean,
        mean_lower: mean - half,
        mean_upper: mean + half,
        sigma,
        sigma_lower: (squares / chi_squared_quantile(0.975, freedom)?).sqrt(),
        sigma_upper: (squares / chi_squared_quantile(0.025, freedom)?).sqrt(),
    })
}

/// Prob>|t| as JMP prints it.
pub fn probability(p: f64) -> String {
    if p < 1e-4 {
        "<.0001".to_string()
    } else {
        format!("{p:.4}")
    }
}

/// F test of the terms a full fit adds to a reduced fit nested in it.
#[derive(Clone, Copy, Debug)]
pub struct FTest {
    pub f: f64,
    pub numerator: usize,
    pub denominator: usize,
    pub p_value: f64,
}

pub fn nested_f_test(reduced: &Fit, full: &Fit) -> Result<FTest> {
    ensure!(reduced.observations == full.observations, "the fits hold {} and {} observations", reduced.observations, full.observations);
    ensure!(
        reduced.terms.len() < full.terms.len() && reduced.terms.iter().all(|t| full.terms.iter().any(|u| u.name == t.name)),
        "the reduced fit's terms are not a smaller set of the full fit's"
    );
    let numerator = reduced.freedom - full.freedom;
    let extra = reduced.squared_error - full.squared_error;
    ensure!(extra >= -1e-9 * reduced.squared_error, "the full fit leaves more error ({}) than the reduced one ({})", full.squared_error, reduced.squared_error);
    let f = (extra.max(0.0) / numerator as f64) / (full.squared_error / full.freedom as f64);
    Ok(FTest { f, numerator, denominator: full.freedom, p_value: fisher(numerator, full.freedom)?.sf(f) })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn probability_as_jmp_prints_it() {
        assert_eq!(probability(0.0), "<.0001");
        assert_eq!(probability(0.00009), "<.0001");
        assert_eq!(probability(0.0001), "0.0001");
        assert_eq!(probability(0.1041), "0.1041");
    }

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs().max(1e-300)
    }

    #[test]
    fn spread_of_a_small_sample() {
        // t(0.975, 4) = 2.776445, chi-squared(0.975, 4) = 11.143287 and (0.025, 4) = 0.484419 from tables
        let found = spread(&[1.0, 2.0, 3.0, 4.0, 5.0]).unwrap();
        assert!(close(found.mean, 3.0, 1e-12));
        assert!(close(found.sigma, 2.5_f64.sqrt(), 1e-12));
        assert!(close(found.mean_upper - found.mean, 2.776445 * 2.5_f64.sqrt() / 5.0_f64.sqrt(), 1e-6));
        assert!(close(found.sigma_lower, (10.0 / 11.143287_f64).sqrt(), 1e-6));
        assert!(close(found.sigma_upper, (10.0 / 0.484419_f64).sqrt(), 1e-5));
        assert!(spread(&[1.0]).is_err());
        assert!(spread(&[1.0, f64::NAN, 2.0]).is_err());
        assert!(chi_squared_quantile(1.0, 4).is_err());
    }

    /// y = 1, 3, 2, 5, 4 on x = 1..5, as a hand calculation: x̄ = 3, ȳ = 3, Sxx = 10,
    /// Sxy = 8, slope 0.8, intercept 0.6, residuals -0.4, 0.8, -1.0, 1.2, -0.6,
    /// SSE = 3.6, s² = 1.2, SE(slope) = sqrt(1.2 / 10) and
    /// SE(intercept) = sqrt(1.2 (1/5 + 9/10)).
    #[test]
    fn hand_calculation() {
        let fit = ols(&[1.0, 3.0, 2.0, 5.0, 4.0], &[Column::new("x", vec![1.0, 2.0, 3.0, 4.0, 5.0])]).unwrap();
        let (intercept, slope) = (&fit.terms[0], &fit.terms[1]);
        assert!(close(slope.estimate, 0.8, 1e-12));
        assert!(close(intercept.estimate, 0.6, 1e-12));
        assert!(close(fit.squared_error, 3.6, 1e-12));
        assert!(close(slope.std_error, (1.2f64 / 10.0).sqrt(), 1e-12));
        assert!(close(intercept.std_error, (1.2f64 * 1.1).sqrt(), 1e-12));
        assert!(close(fit.r_squared, 1.0 - 3.6 / 10.0, 1e-12));
        assert!(close(fit.r_squared_adj, 1.0 - 0.36 * 4.0 / 3.0, 1e-12));
        assert!(close(fit.root_mean_square_error, 1.2f64.sqrt(), 1e-12));
        assert_eq!(fit.mean_of_response, 3.0);
        assert_eq!((fit.observations, fit.freedom), (5, 3));
        // t = 0.8 / 0.34641 = 2.3094 on 3 df; Prob>|t| = 0.1041 from a t table
        assert!(close(slope.t_ratio, 0.8 / (0.12f64).sqrt(), 1e-12));
        assert!((slope.p_value - 0.1041).abs() < 5e-4, "{}", slope.p_value);
        // t(0.975, 3) = 3.182446
        assert!(close(slope.upper - slope.estimate, 3.182446 * slope.std_error, 1e-6));
    }

    /// Two groups of three on x = 0, 1, 2, y = 1, 2, 4 and y = 2, 2, 3, as a hand
    /// calculation. Separate lines have slopes 1.5 and 0.5 and leave 1/6 each.
    /// A common slope of 1 (Sxx = 2) leaves Syy - 2 b Sxy + b² Sxx in each group,
    /// 4.6667 - 6 + 2 and 0.6667 - 2 + 2, so 4/3 in all, and
    /// F = (4/3 - 1/3) / 1 / ((1/3) / 2) = 6 on 1 and 2 degrees of freedom.
    #[test]
    fn f_test_by_hand() {
        let x = [0.0, 1.0, 2.0, 0.0, 1.0, 2.0];
        let y = [1.0, 2.0, 4.0, 2.0, 2.0, 3.0];
        let group = [0.0, 0.0, 0.0, 1.0, 1.0, 1.0];
        let product: Vec<f64> = group.iter().zip(&x).map(|(g, x)| g * x).collect();
        let reduced = ols(&y, &[Column::new("b", group.to_vec()), Column::new("x", x.to_vec())]).unwrap();
        let full = ols(&y, &[Column::new("b", group.to_vec()), Column::new("x", x.to_vec()), Column::new("bx", product)]).unwrap();
        assert!(close(full.squared_error, 1.0 / 3.0, 1e-12));
        assert!(close(reduced.squared_error, 4.0 / 3.0, 1e-12));
        let test = nested_f_test(&reduced, &full).unwrap();
        assert!(close(test.f, 6.0, 1e-12));
        assert_eq!((test.numerator, test.denominator), (1, 2));
        // F(1, 2) = 6 is t(2) = sqrt 6 squared: Prob>|t| = 0.1340
        assert!((test.p_value - two_sided_p(6f64.sqrt(), 2).unwrap()).abs() < 1e-9);
        assert!(nested_f_test(&full, &reduced).is_err());
    }

    #[test]
    fn f_table_values() {
        // F with 2 numerator degrees of freedom has P(F > f) = (1 + 2 f / d)^(-d / 2)
        assert!((f_quantile(0.95, 2, 10).unwrap() - 5.0 * (0.05f64.powf(-0.2) - 1.0)).abs() < 1e-9);
        assert!((f_quantile(0.05, 2, 10).unwrap() - 5.0 * (0.95f64.powf(-0.2) - 1.0)).abs() < 1e-9);
        assert!(f_quantile(0.95, 0, 10).is_err());
        assert!(f_quantile(1.0, 2, 10).is_err());
    }

    #[test]
    fn t_table_values() {
        assert!((t_quantile(0.975, 1).unwrap() - 12.706205).abs() < 1e-5);
        assert!((t_quantile(0.975, 196).unwrap() - 1.972141).abs() < 1e-5);
        assert!((two_sided_p(2.0, 10).unwrap() - 0.073388).abs() < 1e-5);
        assert!(t_quantile(0.975, 0).is_err());
        assert!(t_quantile(1.0, 5).is_err());
    }

    /// Cell means of a replicated 2x2 design come back from the coded terms.
    #[test]
    fn factorial_cell_means() {
        let mut g = Vec::new();
        let mut l = Vec::new();
        let mut y = Vec::new();
        let means = [[1.0, 4.0], [2.0, 9.0]];
        for (gi, gv) in [-1.0, 1.0].iter().enumerate() {
            for (li, lv) in [-1.0, 1.0].iter().enumerate() {
                for spread in [-0.5, 0.5, -0.25, 0.25] {
                    g.push(*gv);
                    l.push(*lv);
                    y.push(means[gi][li] + spread);
                }
            }
        }
        let gl: Vec<f64> = g.iter().zip(&l).map(|(a, b)| a * b).collect();
        let fit = ols(&y, &[Column::new("G", g), Column::new("L", l), Column::new("GxL", gl)]).unwrap();
        let estimates: Vec<f64> = fit.terms.iter().map(|t| t.estimate).collect();
        assert!(close(estimates[0], 4.0, 1e-12));
        assert!(close(estimates[1], (2.0 + 9.0 - 1.0 - 4.0) / 4.0, 1e-12));
        assert!(close(estimates[2], (4.0 + 9.0 - 1.0 - 2.0) / 4.0, 1e-12));
        assert!(close(estimates[3], (9.0 + 1.0 - 2.0 - 4.0) / 4.0, 1e-12));
        let both = fit.combination(&[1.0, 1.0, 1.0, 1.0]).unwrap();
        assert!(close(both.estimate, 9.0, 1e-12));
        // a cell mean of four replicates: s / 2
        assert!(close(both.std_error, fit.root_mean_square_error / 2.0, 1e-12));
        assert!(fit.combination(&[1.0, 1.0]).is_err());
    }

    #[test]
    fn singular_design_fails() {
        let never = Column::new("G", vec![-1.0; 6]);
        let moving = Column::new("L", vec![-1.0, 1.0, -1.0, 1.0, -1.0, 1.0]);
        let error = ols(&[1.0, 2.0, 1.5, 2.5, 1.2, 2.2], &[never, moving]).unwrap_err().to_string();
        assert!(error.contains("singular") && error.contains("term G"), "{error}");
        let twice = Column::new("twice", vec![-2.0, 2.0, -2.0, 2.0, -2.0, 2.0]);
        let moving = Column::new("L", vec![-1.0, 1.0, -1.0, 1.0, -1.0, 1.0]);
        let error = ols(&[1.0, 2.0, 1.5, 2.5, 1.2, 2.2], &[moving, twice]).unwrap_err().to_string();
        assert!(error.contains("term twice"), "{error}");
    }

    #[test]
    fn garbled_input_fails() {
        let x = Column::new("x", vec![1.0, 2.0, 3.0, 4.0]);
        assert!(ols(&[1.0, f64::NAN, 2.0, 3.0], std::slice::from_ref(&x)).is_err());
        assert!(ols(&[1.0, 2.0, 3.0], std::slice::from_ref(&x)).is_err());
        assert!(ols(&[1.0, 2.0], &[Column::new("x", vec![1.0, 2.0])]).is_err());
        assert!(ols(&[], &[]).is_err());
        assert!(ols(&[2.0, 2.0, 2.0, 2.0], std::slice::from_ref(&x)).is_err());
        assert!(ols(&[1.0, 2.0, 3.0, 4.0], std::slice::from_ref(&x)).is_err());
        assert!(ols(&[1.0, 2.0, 3.0, 5.0], &[Column::new("x", vec![1.0, 2.0, f64::INFINITY, 4.0])]).is_err());
    }
}
