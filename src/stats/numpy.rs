// ---------------------------------------------------------------------------
// stats/numpy.rs : least squares held to numpy's fits
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::{ols, t_quantile, Column, LEVEL};

/// A known coefficient this many standard errors out happens once in 16,000 normal fits.
pub const KNOWN_SPREADS: f64 = 4.0;

/// First words of the header line that tests/numpy_ols.py writes.
const HEADER: &str = "# numpy_ols.py ";

/// Figures of numpy's fit, in the order a design lists them.
const FIGURES: [&str; 4] = ["estimate", "std_error", "t_ratio", "r_squared"];

// ---------------------------------------------------------------------------
// Reference text
// ---------------------------------------------------------------------------

/// A synthetic design with known coefficients and numpy's fit of it.
#[derive(Clone, Debug)]
pub struct Design {
    pub name: String,
    /// Line of its `design` keyword.
    pub line: usize,
    /// Noise sigma of the response.
    pub sigma: f64,
    /// Regressors after the intercept.
    pub terms: Vec<String>,
    /// Known coefficients, intercept first.
    pub known: Vec<f64>,
    pub response: Vec<f64>,
    /// Regressor values of each observation.
    pub rows: Vec<Vec<f64>>,
    pub estimate: Vec<f64>,
    pub std_error: Vec<f64>,
    pub t_ratio: Vec<f64>,
    pub r_squared: f64,
}

/// The designs of one numpy_ols.py run.
#[derive(Clone, Debug)]
pub struct Reference {
    /// Header after its `#`, naming the numpy version and seed.
    pub source: String,
    pub designs: Vec<Design>,
}

/// Numbered lines of the text, one keyword at a time.
struct Lines<'a> {
    lines: std::iter::Peekable<std::iter::Enumerate<std::str::Lines<'a>>>,
    last: usize,
}

impl<'a> Lines<'a> {
    /// Number and keyword of the next line, without taking it.
    fn peek(&mut self) -> Option<(usize, &'a str)> {
        self.lines.peek().map(|(index, text)| (index + 1, text.split_whitespace().next().unwrap_or("")))
    }

    /// The next line, which must hold `keyword`.
    fn take(&mut self, keyword: &str) -> Result<(usize, Vec<&'a str>)> {
        let Some((index, text)) = self.lines.next() else {
            bail!("line {}: text ends where section {keyword} is due", self.last + 1);
        };
        let number = index + 1;
        self.last = number;
        let mut words = text.split_whitespace();
        match words.next() {
            Some(found) if found == keyword => Ok((number, words.collect())),
            Some(found) if is_keyword(found) => bail!("line {number}: section {keyword} is missing before {found}"),
            Some(found) => bail!("line {number}: unknown keyword '{found}'"),
            None => bail!("line {number} is blank"),
        }
    }

    /// The next line's numbers, which must be `count` after `keyword`.
    fn numbers(&mut self, keyword: &str, count: usize) -> Result<Vec<f64>> {
        let (number, words) = self.take(keyword)?;
        ensure!(words.len() == count, "line {number}: {keyword} holds {} numbers, not {count}", words.len());
        words.iter().map(|word| parse_number(word).with_context(|| format!("line {number}"))).collect()
    }
}

fn is_keyword(word: &str) -> bool {
    ["design", "sigma", "terms", "known", "row", "end"].contains(&word) || FIGURES.contains(&word)
}

fn parse_number(word: &str) -> Result<f64> {
    let value: f64 = word.parse().map_err(|_| anyhow!("garbled number '{word}'"))?;
    ensure!(value.is_finite(), "number {word} is not finite");
    Ok(value)
}

/// Reads the text of tests/numpy_ols.py, every line in its place.
pub fn parse(text: &str) -> Result<Reference> {
    let mut lines = Lines { lines: text.lines().enumerate().peekable(), last: 0 };

    // header
    let source = match lines.lines.next() {
        Some((_, first)) if first.starts_with(HEADER) => first.trim_start_matches('#').trim().to_string(),
        _ => bail!("line 1: no '{}' header", HEADER.trim()),
    };
    lines.last = 1;

    // designs
    let mut designs: Vec<Design> = Vec::new();
    while lines.peek().is_some() {
        let (line, words) = lines.take("design")?;
        let [name] = words[..] else {
            bail!("line {line}: design takes one name, found {}", words.len());
        };
        ensure!(designs.iter().all(|d| d.name != name), "line {line}: design {name} is given twice");

        // a measured design has no noise sigma and no known coefficients
        let measured = lines.peek().is_some_and(|(_, keyword)| keyword == "terms");
        let sigma = if measured { f64::NAN } else { lines.numbers("sigma", 1)?[0] };

        // terms
        let (terms_line, terms) = lines.take("terms")?;
        ensure!(!terms.is_empty(), "line {terms_line}: terms names no regressor");
        for (k, term) in terms.iter().enumerate() {
            ensure!(*term != "Intercept" && !terms[..k].contains(term), "line {terms_line}: term {term} is the intercept or given twice");
        }
        let parameters = terms.len() + 1;
        let known = if measured { Vec::new() } else { lines.numbers("known", parameters)? };

        // rows
        let mut response = Vec::new();
        let mut rows = Vec::new();
        while lines.peek().is_some_and(|(_, keyword)| keyword == "row") {
            let row = lines.numbers("row", parameters)?;
            response.push(row[0]);
            rows.push(row[1..].to_vec());
        }
        if response.is_empty() {
            bail!("line {}: design {name} has no rows", lines.last + 1);
        }

        // numpy's figures
        let estimate = lines.numbers(FIGURES[0], parameters)?;
        let std_error = lines.numbers(FIGURES[1], parameters)?;
        let t_ratio = lines.numbers(FIGURES[2], parameters)?;
        let r_squared = lines.numbers(FIGURES[3], 1)?[0];
        lines.numbers("end", 0)?;
        designs.push(Design {
            name: name.to_string(),
            line,
            sigma,
            terms: terms.iter().map(|term| term.to_string()).collect(),
            known,
            response,
            rows,
            estimate,
            std_error,
            t_ratio,
            r_squared,
        });
    }
    ensure!(!designs.is_empty(), "the reference holds no design");
    Ok(Reference { source, designs })
}

// ---------------------------------------------------------------------------
// Agreement
// ---------------------------------------------------------------------------

/// |rust - numpy| / |numpy|, where numpy's exact zero needs rust's exact zero.
pub fn relative_difference(rust: f64, numpy: f64) -> f64 {
    let difference = if numpy == 0.0 {
        if rust == 0.0 {
            0.0
        } else {
            f64::INFINITY
        }
    } else {
        (rust - numpy).abs() / numpy.abs()
    };
    if difference.is_nan() {
        f64::INFINITY
    } else {
        difference
    }
}

/// One design refitted by `stats::ols` and held to numpy's figures.
#[derive(Clone, Debug)]
pub struct Agreement {
    pub design: String,
    pub observations: usize,
    /// Noise sigma of the response.
    pub sigma: f64,
    /// Worst relative difference from numpy, and its figure.
    pub worst: f64,
    pub figure: String,
    /// Largest |estimate - known| in standard errors, and its term.
    pub known_spreads: f64,
    pub known_term: String,
}

impl Agreement {
    pub fn passes(&self, bound: f64) -> bool {
        self.worst <= bound && self.known_spreads <= KNOWN_SPREADS
    }

    pub fn line(&self, bound: f64) -> String {
        if self.sigma.is_nan() {
            return format!(
                "{} {}: {} measured observations, worst relative difference {:.3e} ({})",
                if self.passes(bound) { "pass" } else { "FAIL" },
                self.design,
                self.observations,
                self.worst,
                self.figure
            );
        }
        format!(
            "{} {}: {} observations, noise sigma {}, worst relative difference {:.3e} ({}), known coefficient at most {:.2} standard errors out ({})",
            if self.passes(bound) { "pass" } else { "FAIL" },
            self.design,
            self.observations,
            self.sigma,
            self.worst,
            self.figure,
            self.known_spreads,
            self.known_term
        )
    }
}

/// Refits `design` and measures it against numpy and the known coefficients.
pub fn agreement(design: &Design) -> Result<Agreement> {
    let parameters = design.terms.len() + 1;
    ensure!(
        [&design.estimate, &design.std_error, &design.t_ratio].iter().all(|figures| figures.len() == parameters)
            && (design.known.is_empty() || design.known.len() == parameters)
            && design.rows.iter().all(|row| row.len() + 1 == parameters),
        "design {} does not hold {parameters} figures of each kind",
        design.name
    );
    let columns: Vec<Column> = design
        .terms
        .iter()
        .enumerate()
        .map(|(k, term)| Column::new(term, design.rows.iter().map(|row| row[k]).collect()))
        .collect();
    let fit = ols(&design.response, &columns).with_context(|| format!("design {} (line {})", design.name, design.line))?;

    // figures
    let mut pairs = vec![(fit.r_squared, design.r_squared, "r_squared".to_string())];
    for (k, term) in fit.terms.iter().enumerate() {
        pairs.push((term.estimate, design.estimate[k], format!("estimate {}", term.name)));
        pairs.push((term.std_error, design.std_error[k], format!("std_error {}", term.name)));
        pairs.push((term.t_ratio, design.t_ratio[k], format!("t_ratio {}", term.name)));
    }

    // 95% interval ends from numpy's standard errors
    let quantile = t_quantile(0.5 + LEVEL / 2.0, fit.freedom)?;
    for (k, term) in fit.terms.iter().enumerate() {
        pairs.push((term.lower, design.estimate[k] - quantile * design.std_error[k], format!("lower {}", term.name)));
        pairs.push((term.upper, design.estimate[k] + quantile * design.std_error[k], format!("upper {}", term.name)));
    }
    let (mut worst, mut figure) = (-1.0, String::new());
    for (rust, numpy, name) in pairs {
        let difference = relative_difference(rust, numpy);
        if difference > worst {
            (worst, figure) = (difference, name);
        }
    }

    // known coefficients
    let (mut known_spreads, mut known_term) = (-1.0, String::new());
    for (term, known) in fit.terms.iter().zip(&design.known) {
        let spreads = (term.estimate - known).abs() / term.std_error;
        let spreads = if spreads.is_nan() { f64::INFINITY } else { spreads };
        if spreads > known_spreads {
            (known_spreads, known_term) = (spreads, term.name.clone());
        }
    }
    Ok(Agreement { design: design.name.clone(), observations: fit.observations, sigma: design.sigma, worst, figure, known_spreads, known_term })
}

/// The design of the worst relative difference, where every design passes.
pub fn worst(agreements: &[Agreement], bound: f64) -> Result<&Agreement> {
    ensure!(bound.is_finite() && bound > 0.0, "relative error bound {bound} is not a positive number");
    let failed: Vec<&str> = agreements.iter().filter(|a| !a.passes(bound)).map(|a| a.design.as_str()).collect();
    ensure!(failed.is_empty(), "designs {} miss numpy by more than {bound:e} or their known coefficients", failed.join(", "));
    let mut found: Option<&Agreement> = None;
    for agreement in agreements {
        if found.is_none_or(|worst| agreement.worst > worst.worst) {
            found = Some(agreement);
        }
    }
    found.ok_or_else(|| anyhow!("no design to compare"))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stats::Term;

    const BOUND: f64 = 1e-9;

    /// A line y = 1 + 2 x with a fixed disturbance, and a fit's figures as numpy would write them.
    fn design_text(name: &str, perturbation: f64, known_slope: Option<f64>) -> String {
        let x = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let noise = [0.1, -0.2, 0.05, 0.15, -0.1, 0.02];
        let y: Vec<f64> = x.iter().zip(noise).map(|(x, e)| 1.0 + 2.0 * x + e).collect();
        let fit = ols(&y, &[Column::new("x", x.to_vec())]).unwrap();
        let slope = &fit.terms[1];
        let known = known_slope.unwrap_or(2.0);
        let mut text = format!("design {name}\nsigma 0.1\nterms x\nknown 1.0 {known:?}\n");
        for (y, x) in y.iter().zip(x) {
            text += &format!("row {y:?} {x:?}\n");
        }
        let figures = |pick: fn(&Term) -> f64| {
            fit.terms.iter().map(|t| format!("{:?}", pick(t))).collect::<Vec<_>>().join(" ")
        };
        let shifted = slope.std_error * (1.0 + perturbation);
        text += &format!("estimate {}\n", figures(|t| t.estimate));
        text += &format!("std_error {:?} {shifted:?}\n", fit.terms[0].std_error);
        text += &format!("t_ratio {}\n", figures(|t| t.t_ratio));
        text += &format!("r_squared {:?}\nend\n", fit.r_squared);
        text
    }

    fn reference(designs: &[String]) -> String {
        format!("# numpy_ols.py numpy 0.0 seed 1\n{}", designs.concat())
    }

    fn run(text: &str) -> Result<(String, f64)> {
        let reference = parse(text)?;
        let agreements = reference.designs.iter().map(agreement).collect::<Result<Vec<_>>>()?;
        let worst = worst(&agreements, BOUND)?;
        Ok((worst.design.clone(), worst.worst))
    }

    #[test]
    fn just_past_the_bound_fails() {
        let (_, worst) = run(&reference(&[design_text("inside", 0.9 * BOUND, None)])).unwrap();
        assert!(worst > 0.8 * BOUND && worst <= BOUND, "{worst}");
        let error = run(&reference(&[design_text("outside", 1.1 * BOUND, None)])).unwrap_err().to_string();
        assert!(error.contains("outside"), "{error}");
    }

    /// A measured design has no noise sigma or known coefficients; its
    /// interval ends are held to numpy's standard errors too.
    #[test]
    fn measured_design() {
        let synthetic = design_text("die1", 0.0, None);
        let measured = synthetic.replace("sigma 0.1\n", "").replace("known 1.0 2.0\n", "");
        let parsed = parse(&reference(&[measured.clone()])).unwrap();
        let design = &parsed.designs[0];
        assert!(design.sigma.is_nan() && design.known.is_empty());
        let found = agreement(design).unwrap();
        assert!(found.passes(BOUND) && found.line(BOUND).contains("measured"), "{}", found.line(BOUND));
        let shifted = design_text("die1", 1.1 * BOUND, None).replace("sigma 0.1\n", "").replace("known 1.0 2.0\n", "");
        assert!(!agreement(&parse(&reference(&[shifted])).unwrap().designs[0]).unwrap().passes(BOUND));
        let stray = measured.replace("terms x\n", "terms x\nknown 1.0 2.0\n");
        assert!(parse(&reference(&[stray])).is_err());
    }

    #[test]
    fn worst_design_in_both_orders() {
        let small = design_text("small", 0.2 * BOUND, None);
        let large = design_text("large", 0.6 * BOUND, None);
        for order in [[small.clone(), large.clone()], [large, small]] {
            let (name, worst) = run(&reference(&order)).unwrap();
            assert_eq!(name, "large");
            assert!(worst > 0.5 * BOUND, "{worst}");
        }
    }

    #[test]
    fn worst_figure_in_both_orders() {
        let design = parse(&reference(&[design_text("line", 0.0, None)])).unwrap().designs.remove(0);
        for (std_error, t_ratio, figure) in [(0.3, 0.7, "t_ratio x"), (0.7, 0.3, "std_error x")] {
            let mut shifted = design.clone();
            shifted.std_error[1] *= 1.0 + std_error * BOUND;
            shifted.t_ratio[1] *= 1.0 + t_ratio * BOUND;
            let found = agreement(&shifted).unwrap();
            assert_eq!(found.figure, figure);
        }
    }

    /// A shifted estimate moves both interval ends, the lower one by more
    /// where it is nearer zero.
    #[test]
    fn interval_ends_follow_the_estimate() {
        let design = parse(&reference(&[design_text("line", 0.0, None)])).unwrap().designs.remove(0);
        let mut shifted = design.clone();
        shifted.estimate[1] *= 1.0 + 0.7 * BOUND;
        assert_eq!(agreement(&shifted).unwrap().figure, "lower x");
        shifted.estimate[1] = design.estimate[1] * (1.0 - 2.0 * BOUND);
        assert!(!agreement(&shifted).unwrap().passes(BOUND));
    }

    #[test]
    fn known_coefficient_out_of_bounds_fails() {
        let design = parse(&reference(&[design_text("line", 0.0, None)])).unwrap().designs.remove(0);
        let at = |spreads: f64| design.estimate[1] + spreads * design.std_error[1];
        for spreads in [5.0, -4.1] {
            let error = run(&reference(&[design_text("astray", 0.0, Some(at(spreads)))])).unwrap_err().to_string();
            assert!(error.contains("astray"), "{error}");
        }
        let near = parse(&reference(&[design_text("near", 0.0, Some(at(-3.9)))])).unwrap();
        let found = agreement(&near.designs[0]).unwrap();
        assert!((found.known_spreads - 3.9).abs() < 1e-6 && found.known_term == "x", "{found:?}");
        assert!(found.passes(BOUND));
    }

    #[test]
    fn relative_difference_of_zero() {
        assert_eq!(relative_difference(0.0, 0.0), 0.0);
        assert_eq!(relative_difference(1e-300, 0.0), f64::INFINITY);
        assert_eq!(relative_difference(f64::NAN, 1.0), f64::INFINITY);
        assert_eq!(relative_difference(1.5, -1.0), 2.5);
    }

    #[test]
    fn garbled_text_fails() {
        let good = reference(&[design_text("line", 0.0, None)]);
        assert!(run(&good).is_ok());
        let cases = [
            (good.replacen("sigma 0.1", "sigma 0.1x", 1), "line 3: garbled number '0.1x'"),
            (good.replacen("sigma 0.1", "sigma 0.1 0.2", 1), "line 3: sigma holds 2 numbers, not 1"),
            (good.replacen("known 1.0", "known inf", 1), "line 5: number inf"),
            (good.replacen("sigma 0.1", "noise 0.1", 1), "line 3: unknown keyword 'noise'"),
            (good.replacen("terms x\n", "terms x\n\n", 1), "line 5 is blank"),
            (good.replacen("end\n", "", 1), "line 16: text ends where section end is due"),
            (good.replacen("design line", "design line extra", 1), "line 2: design takes one name"),
            (good.replacen("numpy_ols.py", "other.py", 1), "line 1: no"),
            (good.lines().filter(|l| !l.starts_with("std_error")).map(|l| format!("{l}\n")).collect(), "line 13: section std_error is missing before t_ratio"),
            (good.lines().filter(|l| !l.starts_with("row")).map(|l| format!("{l}\n")).collect(), "line 6: design line has no rows"),
            (good.lines().filter(|l| !l.starts_with("terms")).map(|l| format!("{l}\n")).collect(), "line 4: section terms is missing before known"),
            (format!("{good}{}", design_text("line", 0.0, None)), "design line is given twice"),
            (reference(&[]), "no design"),
            (String::new(), "line 1: no"),
        ];
        for (text, message) in cases {
            let error = format!("{:#}", run(&text).unwrap_err());
            assert!(error.contains(message), "{message}: {error}");
        }
    }

    #[test]
    fn no_designs_or_no_bound_fail() {
        assert!(worst(&[], BOUND).is_err());
        let design = parse(&reference(&[design_text("line", 0.0, None)])).unwrap().designs.remove(0);
        let found = agreement(&design).unwrap();
        assert!(worst(std::slice::from_ref(&found), BOUND).is_ok());
        assert!(worst(std::slice::from_ref(&found), 0.0).is_err());
        assert!(worst(std::slice::from_ref(&found), f64::NAN).is_err());
    }
}
