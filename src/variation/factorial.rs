// ---------------------------------------------------------------------------
// variation/factorial.rs : replicated 2x2 factorial of global and local variation
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context, Result};
use statrs::distribution::{ContinuousCDF, Normal};

use crate::char::{CellResult, Job, Measure, Point};
use crate::bench::Switches;
use crate::sigma::{arc_index, arc_label, side_points, Mismatch, Sampler, Settings, TSV_HEADER};
use crate::stats::{self, Column, Combination, Fit};

// ---------------------------------------------------------------------------
// Design
// ---------------------------------------------------------------------------

/// Slew that picks each arc's reference point, with the kit load index.
pub const REFERENCE_SLEW_NS: f64 = 0.12;
pub const REFERENCE_LOAD_INDEX: usize = 3;
/// Study names that enter the deck seeds.
pub const STUDY: &str = "factorial";
/// Largest relative spread of the replicates with both switches off.
pub const OFF_TOLERANCE: f64 = 1e-9;
/// Family-wise level of the split's cross-checks (Bonferroni over the comparisons).
pub const FAMILY_LEVEL: f64 = 0.95;

/// Largest difference between the G-L- value and the nominal table at the same
/// point, as a share of the table value. The two runs differ only in their time
/// step, and on clkinvkapwr_4 they differed by 0.07% at most, where its rise and
/// fall transitions differ by 0.9%.
pub const LOCATION_SHARE: f64 = 0.002;

/// Whether the G-L- value lies within LOCATION_SHARE of the nominal table's.
pub fn location_passes(factorial: f64, table: f64) -> bool {
    factorial.is_finite() && table.is_finite() && (factorial - table).abs() <= LOCATION_SHARE * table.abs()
}

/// One cell of the 2x2 design: process (G) and mismatch (L) switches.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DesignCell {
    pub process: bool,
    pub mismatch: bool,
}

/// The four design cells in standard order.
pub const DESIGN: [DesignCell; 4] = [
    DesignCell { process: false, mismatch: false },
    DesignCell { process: true, mismatch: false },
    DesignCell { process: false, mismatch: true },
    DesignCell { process: true, mismatch: true },
];

impl DesignCell {
    pub fn label(&self) -> String {
        format!("G{}L{}", sign(self.process), sign(self.mismatch))
    }

    pub fn switches(&self) -> Switches {
        Switches { process: self.process as u8, mismatch: self.mismatch as u8 }
    }

    /// Coded levels of G and L.
    pub fn coded(&self) -> (f64, f64) {
        (if self.process { 1.0 } else { -1.0 }, if self.mismatch { 1.0 } else { -1.0 })
    }
}

fn sign(high: bool) -> char {
    if high {
        '+'
    } else {
        '-'
    }
}

/// The kit grid point nearest the reference slew, at the reference load index.
pub fn reference_point(slews: &[f64], loads: &[f64]) -> Result<(f64, f64)> {
    ensure!(
        loads.len() > REFERENCE_LOAD_INDEX,
        "the load index has {} points, so it has no load {}",
        loads.len(),
        REFERENCE_LOAD_INDEX + 1
    );
    let slew = slews
        .iter()
        .copied()
        .filter(|s| s.is_finite())
        .min_by(|a, b| (a - REFERENCE_SLEW_NS).abs().total_cmp(&(b - REFERENCE_SLEW_NS).abs()))
        .ok_or_else(|| anyhow!("the slew index is empty"))?;
    Ok((slew, loads[REFERENCE_LOAD_INDEX]))
}

// ---------------------------------------------------------------------------
// Fits of one figure
// ---------------------------------------------------------------------------

/// A variance from the squared-deviation fit, and the sigma it gives.
#[derive(Clone, Copy, Debug)]
pub struct Split {
    /// ps², with its standard error and 95% interval.
    pub variance: Combination,
}

impl Split {
    /// Sigma in ps, or None where the variance estimate is below zero.
    pub fn sigma(&self) -> Option<f64> {
        (self.variance.estimate >= 0.0).then(|| self.variance.estimate.sqrt())
    }

    /// 95% interval of sigma, its ends the roots of the variance interval's ends
    /// with a negative end taken as zero.
    pub fn interval(&self) -> (f64, f64) {
        (self.variance.lower.max(0.0).sqrt(), self.variance.upper.max(0.0).sqrt())
    }
}

/// Direct figures of one design cell: mean and mean square deviation from nominal.
#[derive(Clone, Copy, Debug)]
pub struct CellFigures {
    pub mean: f64,
    pub mean_square: f64,
    /// Standard error of `mean_square`.
    pub mean_square_error: f64,
}

/// Both fits of one figure over the four design cells.
#[derive(Clone, Debug)]
pub struct Fits {
    pub nominal: f64,
    pub replicates: usize,
    /// Location effects on the value.
    pub value: Fit,
    /// Squared deviation from the nominal value.
    pub squared: Fit,
    pub sigma_g: Split,
    pub sigma_l: Split,
    /// Both switches on: Intercept + G + L + GxL.
    pub sigma_both: Split,
    pub cells: [CellFigures; 4],
}

/// The nominal value: every replicate with both switches off, which must agree.
pub fn nominal_of(off: &[f64]) -> Result<f64> {
    let first = *off.first().ok_or_else(|| anyhow!("no replicates with both switches off"))?;
    ensure!(first.is_finite(), "the value with both switches off is {first}");
    if let Some(k) = off.iter().position(|v| (v - first).abs() > OFF_TOLERANCE * first.abs().max(1e-30)) {
        bail!("replicate {k} with both switches off gives {} against {first}, so a draw moves with both switches off", off[k]);
    }
    Ok(first)
}

/// Mean and standard error of a series, n - 1 in the variance.
fn mean_and_error(values: &[f64]) -> (f64, f64) {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let variance = values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (count - 1.0);
    (mean, (variance / count).sqrt())
}

/// Fits of the value and the squared deviation on coded G, L and their product.
pub fn coded_fits(g: Vec<f64>, l: Vec<f64>, value: &[f64], squared: &[f64]) -> Result<(Fit, Fit)> {
    let gl: Vec<f64> = g.iter().zip(&l).map(|(a, b)| a * b).collect();
    let columns = [Column::new("G", g), Column::new("L", l), Column::new("GxL", gl)];
    let value_fit = stats::ols(value, &columns).context("fit of the value")?;
    let squared_fit = stats::ols(squared, &columns).context("fit of the squared deviation")?;
    Ok((value_fit, squared_fit))
}

/// Fits the value and its squared deviation from nominal on G, L and GxL.
/// `values` holds each design cell's replicates in the order of `DESIGN`.
pub fn fit(values: &[Vec<f64>; 4]) -> Result<Fits> {
    let replicates = values[0].len();
    ensure!(replicates >= 2, "{replicates} replicates a design cell; at least 2 are needed");
    for (cell, series) in DESIGN.iter().zip(values) {
        ensure!(
            series.len() == replicates,
            "design cell {} has {} replicates, {} has {replicates}",
            cell.label(),
            series.len(),
            DESIGN[0].label()
        );
        if let Some(k) = series.iter().position(|v| !v.is_finite()) {
            bail!("design cell {} replicate {k} is {}", cell.label(), series[k]);
        }
    }
    let nominal = nominal_of(&values[0])?;

    // coded design
    let mut g = Vec::new();
    let mut l = Vec::new();
    let mut value = Vec::new();
    let mut squared = Vec::new();
    for (cell, series) in DESIGN.iter().zip(values) {
        let (gc, lc) = cell.coded();
        for v in series {
            g.push(gc);
            l.push(lc);
            value.push(*v);
            squared.push((v - nominal).powi(2));
        }
    }
    let (value_fit, squared_fit) = coded_fits(g, l, &value, &squared)?;

    // b_G = sigma_G^2 / 2 and b_L = sigma_L^2 / 2
    let sigma_g = Split { variance: squared_fit.combination(&[0.0, 2.0, 0.0, 0.0])? };
    let sigma_l = Split { variance: squared_fit.combination(&[0.0, 0.0, 2.0, 0.0])? };
    let sigma_both = Split { variance: squared_fit.combination(&[1.0, 1.0, 1.0, 1.0])? };

    let cells = std::array::from_fn(|k| {
        let (mean, _) = mean_and_error(&values[k]);
        let deviations: Vec<f64> = values[k].iter().map(|v| (v - nominal).powi(2)).collect();
        let (mean_square, mean_square_error) = mean_and_error(&deviations);
        CellFigures { mean, mean_square, mean_square_error }
    });
    Ok(Fits { nominal, replicates, value: value_fit, squared: squared_fit, sigma_g, sigma_l, sigma_both, cells })
}

// ---------------------------------------------------------------------------
// Cross-checks of the split
// ---------------------------------------------------------------------------

/// One variance from the factorial against the same variance from another run.
#[derive(Clone, Debug)]
pub struct Agreement {
    pub label: String,
    pub what: String,
    /// ps² and standard error.
    pub factorial: (f64, f64),
    pub other: (f64, f64),
    /// Largest difference allowed, ps².
    pub bar: f64,
}

impl Agreement {
    pub fn difference(&self) -> f64 {
        (self.factorial.0 - self.other.0).abs()
    }

    pub fn passes(&self) -> bool {
        self.difference() <= self.bar
    }

    /// Combined spread in ps².
    pub fn combined(&self) -> f64 {
        self.factorial.1.hypot(self.other.1)
    }
}

/// Normal quantile that holds `count` two-sided comparisons at FAMILY_LEVEL together.
pub fn family_quantile(count: usize) -> Result<f64> {
    ensure!(count > 0, "no comparisons");
    let normal = Normal::new(0.0, 1.0).map_err(|e| anyhow!("{e}"))?;
    Ok(normal.inverse_cdf(1.0 - (1.0 - FAMILY_LEVEL) / (2.0 * count as f64)))
}

/// Sets each comparison's bar: the family quantile times its combined spread.
pub fn set_bars(agreements: &mut [Agreement]) -> Result<()> {
    let quantile = family_quantile(agreements.len())?;
    for agreement in agreements.iter_mut() {
        ensure!(
            agreement.factorial.1.is_finite() && agreement.other.1.is_finite() && agreement.factorial.1 >= 0.0 && agreement.other.1 >= 0.0,
            "{} {}: a spread is not finite and at least zero",
            agreement.label,
            agreement.what
        );
        agreement.bar = quantile * agreement.combined();
    }
    Ok(())
}

/// Mean square deviation from nominal of a plain Monte Carlo run, with its
/// standard error, and its plain sample deviation.
pub fn plain_run(values: &[f64], nominal: f64) -> Result<(f64, f64, f64)> {
    ensure!(values.len() >= 2, "{} samples; at least 2 are needed", values.len());
    if let Some(k) = values.iter().position(|v| !v.is_finite()) {
        bail!("sample {k} is {}", values[k]);
    }
    let deviations: Vec<f64> = values.iter().map(|v| (v - nominal).powi(2)).collect();
    let (mean_square, error) = mean_and_error(&deviations);
    let (mean, _) = mean_and_error(values);
    let deviation = (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt();
    Ok((mean_square, error, deviation))
}

// ---------------------------------------------------------------------------
// Runs of one cell
// ---------------------------------------------------------------------------

/// Delay or transition.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum What {
    Delay,
    Transition,
}

impl What {
    pub fn name(&self) -> &'static str {
        match self {
            What::Delay => "delay",
            What::Transition => "transition",
        }
    }

    /// The Liberty table that holds this figure on this output edge.
    pub fn table(&self, output_rise: bool) -> &'static str {
        match (self, output_rise) {
            (What::Delay, true) => "cell_rise",
            (What::Delay, false) => "cell_fall",
            (What::Transition, true) => "rise_transition",
            (What::Transition, false) => "fall_transition",
        }
    }

    /// Value in ps of one measure, transition scaled to the library's slew.
    pub fn picoseconds(&self, measure: &Measure, slew_derate: f64) -> f64 {
        match self {
            What::Delay => measure.delay * 1e12,
            What::Transition => measure.transition / slew_derate * 1e12,
        }
    }
}

/// One figure of the factorial: an arc, output edge and delay or transition at
/// the arc's reference point.
#[derive(Clone, Debug)]
pub struct Figure {
    pub cell: String,
    /// As the miss list names it (A->Y/combinational).
    pub arc: String,
    pub output_rise: bool,
    pub what: What,
    pub slew: f64,
    pub load: f64,
    /// The side state run, the slowest with both switches off.
    pub point: Point,
    /// Replicates of each design cell, ps, in the order of `DESIGN`.
    pub values: [Vec<f64>; 4],
    pub fits: Fits,
}

impl Figure {
    pub fn label(&self) -> String {
        format!("{} {} {}", self.cell.trim_start_matches("sky130_fd_sc_hd__"), self.arc, self.what.table(self.output_rise))
    }
}

/// Every arc, output edge and figure of one cell at its reference point, each
/// design cell `replicates` decks with its own seeds.
pub fn run_cell(job: &Job, nominal: &CellResult, mismatch: &Mismatch, settings: &Settings, replicates: usize) -> Result<Vec<Figure>> {
    let cell = job.cell;

    // reference points of every arc and edge
    let mut plan = Vec::new();
    let mut points = Vec::new();
    for tables in &nominal.arcs {
        let arc = arc_index(cell, tables)?;
        let (slews, loads) = job.shipped_cell.grid(&tables.arc.output, &tables.arc.input)?;
        let (slew, load) = reference_point(&slews, &loads)?;
        for output_rise in [true, false] {
            let sides = side_points(job, arc, output_rise, slew, load)?;
            points.extend(sides.iter().cloned());
            plan.push((arc_label(tables), output_rise, slew, load, sides));
        }
    }

    // every design cell, one deck a replicate
    let samplers: Vec<Sampler> =
        DESIGN.iter().map(|d| Sampler::new(job, nominal, mismatch, settings, d.switches()).in_study(STUDY, &d.label())).collect();
    for (design, sampler) in DESIGN.iter().zip(&samplers) {
        sampler.run(&points, 0..replicates).with_context(|| format!("{} design cell {}", cell.name, design.label()))?;
    }

    let slew_derate = job.shipped.thresholds.slew_derate;
    let mut figures = Vec::new();
    for (arc, output_rise, slew, load, sides) in plan {
        let mut slowest: Option<(f64, Point)> = None;
        for point in sides {
            let delay = samplers[0].series(&point, 0..1)?[0].delay;
            if slowest.as_ref().is_none_or(|(best, _)| delay > *best) {
                slowest = Some((delay, point));
            }
        }
        let (_, point) = slowest.ok_or_else(|| anyhow!("{} {arc}: no side state gives this edge", cell.name))?;
        for what in [What::Delay, What::Transition] {
            let mut values: [Vec<f64>; 4] = Default::default();
            for (k, sampler) in samplers.iter().enumerate() {
                values[k] = sampler.series(&point, 0..replicates)?.iter().map(|m| what.picoseconds(m, slew_derate)).collect();
            }
            let label = format!("{} {arc} {}", cell.name, what.table(output_rise));
            let fits = fit(&values).with_context(|| label.clone())?;
            figures.push(Figure { cell: cell.name.clone(), arc: arc.clone(), output_rise, what, slew, load, point: point.clone(), values, fits });
        }
    }
    Ok(figures)
}

// ---------------------------------------------------------------------------
// Split cross-checks of one cell
// ---------------------------------------------------------------------------

/// The POCV table's sigma and analytic spread at one point, from a sigma TSV.
pub fn table_sigma(tsv: &str, figure: &Figure) -> Result<(f64, f64)> {
    let edge = if figure.output_rise { "rise" } else { "fall" };
    let mut lines = tsv.lines();
    let header = lines.next().ok_or_else(|| anyhow!("the sigma table is empty"))?;
    ensure!(header == TSV_HEADER, "the sigma table's header is not the one written by char");
    let same = |text: &str, value: f64| text.parse::<f64>().is_ok_and(|v| (v - value).abs() <= 1e-9 * value.abs());
    let mut best: Option<(usize, f64, f64)> = None;
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split('\t').collect();
        ensure!(fields.len() == 12, "sigma table line {}: {} fields, 12 expected", number + 2, fields.len());
        if fields[0] != figure.arc || fields[1] != edge || fields[2] != figure.what.name() || !same(fields[3], figure.slew) || !same(fields[4], figure.load) {
            continue;
        }
        let parse = |k: usize| fields[k].parse::<f64>().with_context(|| format!("sigma table line {}: field {}", number + 2, k + 1));
        let samples = fields[5].parse::<usize>().with_context(|| format!("sigma table line {}: samples", number + 2))?;
        let (sigma, spread) = (parse(6)?, parse(8)?);
        ensure!(sigma.is_finite() && sigma >= 0.0 && spread.is_finite() && spread >= 0.0, "sigma table line {}: sigma {sigma}, spread {spread}", number + 2);
        if best.is_none_or(|(count, _, _)| samples > count) {
            best = Some((samples, sigma, spread));
        }
    }
    let (_, sigma, spread) = best.ok_or_else(|| anyhow!("{}: no sigma table row at slew {} load {}", figure.label(), figure.slew, figure.load))?;
    Ok((sigma, spread))
}

/// The nominal table's value at a figure's point, ps.
pub fn table_value(nominal: &CellResult, time_unit_ns: f64, figure: &Figure) -> Result<f64> {
    let tables = nominal
        .arcs
        .iter()
        .find(|t| arc_label(t) == figure.arc)
        .ok_or_else(|| anyhow!("{}: no nominal tables", figure.label()))?;
    let table = match (figure.what, figure.output_rise) {
        (What::Delay, true) => &tables.cell_rise,
        (What::Delay, false) => &tables.cell_fall,
        (What::Transition, true) => &tables.rise_transition,
        (What::Transition, false) => &tables.fall_transition,
    };
    Ok(crate::char::interpolate(table, figure.slew, figure.load)? * time_unit_ns * 1e3)
}

/// The split's cross-check: sigma_L² against the POCV table at the same
/// point, with family-wise bars.
pub fn cross_checks(figures: &[Figure], tsv: &str) -> Result<Vec<Agreement>> {
    ensure!(!figures.is_empty(), "no figures to cross-check");
    let mut agreements = Vec::new();
    for figure in figures {
        let (sigma, spread) = table_sigma(tsv, figure)?;
        let fits = &figure.fits;
        agreements.push(Agreement {
            label: figure.label(),
            what: "sigma_L² against the POCV table".into(),
            factorial: (fits.sigma_l.variance.estimate, fits.sigma_l.variance.std_error),
            other: (sigma * sigma, 2.0 * sigma * spread),
            bar: 0.0,
        });
    }
    set_bars(&mut agreements)?;
    Ok(agreements)
}

// ---------------------------------------------------------------------------
// Factorial of one cell with its checks
// ---------------------------------------------------------------------------

/// The factorial of one cell, and its split cross-checks where it is the study's cell.
pub struct FactorialCell {
    pub cell: String,
    pub figures: Vec<Figure>,
    pub split: Option<CrossChecks>,
    pub cpu_seconds: f64,
}

/// Cross-checks of the split on the study's cell.
pub struct CrossChecks {
    pub agreements: Vec<Agreement>,
    /// Per figure: the G-L- value and the nominal table's value there, ps.
    pub locations: Vec<(f64, f64)>,
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use rand::SeedableRng;
    use rand_chacha::ChaCha8Rng;
    use rand_distr::{Distribution, Normal as Gauss};

    const NOMINAL: f64 = 40.0;

    /// Replicates with known sigmas: G alone, L alone, both adding in quadrature.
    fn synthetic(sigma_g: f64, sigma_l: f64, replicates: usize, seed: u64) -> [Vec<f64>; 4] {
        let mut rng = ChaCha8Rng::seed_from_u64(seed);
        let unit = Gauss::new(0.0, 1.0).unwrap();
        std::array::from_fn(|k| {
            let cell = DESIGN[k];
            (0..replicates)
                .map(|_| {
                    let g = if cell.process { sigma_g * unit.sample(&mut rng) } else { 0.0 };
                    let l = if cell.mismatch { sigma_l * unit.sample(&mut rng) } else { 0.0 };
                    NOMINAL + g + l
                })
                .collect()
        })
    }

    fn figure(what: What, output_rise: bool) -> Figure {
        let values = synthetic(0.5, 1.0, 10, 13);
        Figure {
            cell: "nokit_inv".into(),
            arc: "A->Y/combinational".into(),
            output_rise,
            what,
            slew: 0.122474,
            load: 0.0198068,
            point: Point { arc: 0, side: 0, output_rise, input_rise: !output_rise, slew: 0.122474, load: 0.0198068 },
            fits: fit(&values).unwrap(),
            values,
        }
    }

    fn tsv(rows: &[&str]) -> String {
        let mut text = format!("{TSV_HEADER}\n");
        for row in rows {
            text += row;
            text += "\n";
        }
        text
    }

    const FIFTY: &str = "A->Y/combinational\tfall\tdelay\t0.122474\t0.0198068\t50\t3.5000\t3.6\t0.0500\t0.06\t0.3\t0.99";
    const RAISED: &str = "A->Y/combinational\tfall\tdelay\t0.122474\t0.0198068\t200\t3.4000\t3.5\t0.0200\t0.03\t0.2\t0.99";
    const OTHER: &str = "A->Y/combinational\tfall\ttransition\t0.122474\t0.0198068\t200\t1.0000\t1.0\t0.0100\t0.01\t0.1\t0.99";

    /// The row with the most samples wins, in either order, and edge and figure must match.
    #[test]
    fn table_sigma_rows() {
        let wanted = figure(What::Delay, false);
        assert_eq!(table_sigma(&tsv(&[FIFTY, RAISED, OTHER]), &wanted).unwrap(), (3.4, 0.02));
        assert_eq!(table_sigma(&tsv(&[RAISED, FIFTY, OTHER]), &wanted).unwrap(), (3.4, 0.02));
        assert_eq!(table_sigma(&tsv(&[OTHER, FIFTY]), &figure(What::Transition, false)).unwrap(), (1.0, 0.01));
        assert!(table_sigma(&tsv(&[FIFTY, OTHER]), &figure(What::Delay, true)).is_err());
    }

    #[test]
    fn table_sigma_garbled_fails() {
        let wanted = figure(What::Delay, false);
        assert!(table_sigma("", &wanted).is_err());
        assert!(table_sigma(&format!("arc\tedge\n{FIFTY}\n"), &wanted).is_err());
        assert!(table_sigma(&tsv(&[&FIFTY.replace("3.5000", "3.5x")]), &wanted).is_err());
        assert!(table_sigma(&tsv(&[&FIFTY.replace("\t0.99", "")]), &wanted).is_err());
        assert!(table_sigma(&tsv(&[&FIFTY.replace("3.5000", "-3.5")]), &wanted).is_err());
        assert!(table_sigma(&tsv(&[&FIFTY.replace("\t50\t", "\tfifty\t")]), &wanted).is_err());
    }

    /// A variance below zero has no sigma, and its interval's ends are roots of the
    /// variance interval's ends with a negative end as zero.
    #[test]
    fn split_below_zero() {
        let below = Split { variance: Combination { estimate: -0.2, std_error: 0.5, lower: -1.2, upper: 0.81 } };
        assert!(below.sigma().is_none());
        assert_eq!(below.interval(), (0.0, 0.9));
        let above = Split { variance: Combination { estimate: 4.0, std_error: 0.5, lower: 2.25, upper: 6.25 } };
        assert_eq!(above.sigma(), Some(2.0));
        assert_eq!(above.interval(), (1.5, 2.5));
    }

    #[test]
    fn cross_checks_need_a_table_row() {
        let figures = [figure(What::Delay, false)];
        let agreements = cross_checks(&figures, &tsv(&[RAISED])).unwrap();
        assert_eq!(agreements.len(), 1);
        // the POCV table's variance and its spread: sigma² and 2 sigma spread
        assert!((agreements[0].other.0 - 3.4 * 3.4).abs() < 1e-12);
        assert!((agreements[0].other.1 - 2.0 * 3.4 * 0.02).abs() < 1e-12);
        assert!(cross_checks(&figures, &tsv(&[OTHER])).is_err());
        assert!(cross_checks(&[], &tsv(&[RAISED])).is_err());
    }

    #[test]
    fn location_just_past_the_share() {
        assert!(location_passes(100.19, 100.0));
        assert!(!location_passes(100.21, 100.0));
        assert!(location_passes(99.81, 100.0));
        assert!(!location_passes(99.79, 100.0));
        assert!(!location_passes(f64::NAN, 100.0));
        assert!(!location_passes(100.0, f64::INFINITY));
    }

    #[test]
    fn labels_and_codes() {
        let labels: Vec<String> = DESIGN.iter().map(DesignCell::label).collect();
        assert_eq!(labels, ["G-L-", "G+L-", "G-L+", "G+L+"]);
        assert_eq!(DESIGN[2].switches(), Switches { process: 0, mismatch: 1 });
        assert_eq!(DESIGN[1].coded(), (1.0, -1.0));
    }

    #[test]
    fn reference_point_nearest_slew() {
        let slews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5];
        let loads = [0.0005, 0.0012, 0.003, 0.0078, 0.02, 0.05, 0.13];
        assert_eq!(reference_point(&slews, &loads).unwrap(), (0.122474, 0.0078));
        // unequal distances in both orders
        assert_eq!(reference_point(&[0.1, 0.13], &loads).unwrap().0, 0.13);
        assert_eq!(reference_point(&[0.13, 0.1], &loads).unwrap().0, 0.13);
        assert_eq!(reference_point(&[0.115, 0.13], &loads).unwrap().0, 0.115);
        assert_eq!(reference_point(&[0.13, 0.115], &loads).unwrap().0, 0.115);
        assert!(reference_point(&slews, &loads[..3]).is_err());
        assert!(reference_point(&[], &loads).is_err());
    }

    /// Hand calculation: cell means of the squared deviation 0, 1, 4, 5 give
    /// b_G = (1 + 5 - 0 - 4) / 4 = 0.5, b_L = (4 + 5 - 0 - 1) / 4 = 2,
    /// b_GL = (0 + 5 - 1 - 4) / 4 = 0, so sigma_G = 1, sigma_L = 2 and both sqrt(5).
    #[test]
    fn hand_calculation() {
        let plus_minus = |d: f64| vec![NOMINAL + d, NOMINAL - d, NOMINAL + d, NOMINAL - d];
        let values = [vec![NOMINAL; 4], plus_minus(1.0), plus_minus(2.0), plus_minus(5f64.sqrt())];
        let fits = fit(&values).unwrap();
        assert!((fits.sigma_g.sigma().unwrap() - 1.0).abs() < 1e-12);
        assert!((fits.sigma_l.sigma().unwrap() - 2.0).abs() < 1e-12);
        assert!((fits.sigma_both.sigma().unwrap() - 5f64.sqrt()).abs() < 1e-12);
        assert!(fits.squared.term("GxL").unwrap().estimate.abs() < 1e-12);
        assert_eq!(fits.nominal, NOMINAL);
        assert!((fits.cells[2].mean_square - 4.0).abs() < 1e-12);
        // the value's location effects are zero by construction
        assert!((fits.value.term("Intercept").unwrap().estimate - NOMINAL).abs() < 1e-12);
    }

    /// Known sigmas come back within their intervals, and the variances add.
    #[test]
    fn known_sigmas_recovered() {
        let fits = fit(&synthetic(1.5, 3.0, 400, 11)).unwrap();
        let (g_low, g_high) = fits.sigma_g.interval();
        let (l_low, l_high) = fits.sigma_l.interval();
        assert!(g_low < 1.5 && 1.5 < g_high, "{g_low} {g_high}");
        assert!(l_low < 3.0 && 3.0 < l_high, "{l_low} {l_high}");
        let interaction = fits.squared.term("GxL").unwrap();
        assert!(interaction.p_value > 0.01, "{}", interaction.t_ratio);
        // the sigma of both is the root of the sum
        let both = fits.sigma_both.sigma().unwrap();
        assert!((both - (1.5f64.powi(2) + 9.0).sqrt()).abs() < 0.35, "{both}");
        // a factor of 2 in sigma_L sits far outside its interval
        assert!(6.0 > l_high);
    }

    #[test]
    fn switches_off_must_agree() {
        let mut values = synthetic(1.0, 1.0, 10, 3);
        values[0][4] += 1e-6;
        let error = fit(&values).unwrap_err().to_string();
        assert!(error.contains("both switches off"), "{error}");
        assert!(nominal_of(&[NOMINAL, NOMINAL * (1.0 + 0.9 * OFF_TOLERANCE)]).is_ok());
        assert!(nominal_of(&[NOMINAL, NOMINAL * (1.0 + 1.1 * OFF_TOLERANCE)]).is_err());
        assert!(nominal_of(&[NOMINAL * (1.0 + 1.1 * OFF_TOLERANCE), NOMINAL]).is_err());
        assert!(nominal_of(&[]).is_err());
        assert!(nominal_of(&[f64::NAN, f64::NAN]).is_err());
    }

    /// A factor that never changes leaves no design to fit.
    #[test]
    fn singular_design_fails() {
        let g = vec![-1.0; 8];
        let l = vec![-1.0, 1.0, -1.0, 1.0, -1.0, 1.0, -1.0, 1.0];
        let value = [40.0, 41.0, 40.0, 39.5, 40.0, 40.7, 40.0, 38.9];
        let squared: Vec<f64> = value.iter().map(|v| (v - 40.0f64).powi(2)).collect();
        let error = format!("{:#}", coded_fits(g, l, &value, &squared).unwrap_err());
        assert!(error.contains("singular") && error.contains("term G"), "{error}");
    }

    #[test]
    fn garbled_input_fails() {
        let mut values = synthetic(1.0, 1.0, 10, 7);
        values[3][2] = f64::NAN;
        assert!(fit(&values).is_err());
        let mut values = synthetic(1.0, 1.0, 10, 7);
        values[2].pop();
        assert!(fit(&values).is_err());
        let values: [Vec<f64>; 4] = std::array::from_fn(|_| vec![NOMINAL]);
        assert!(fit(&values).is_err());
        assert!(plain_run(&[1.0], 1.0).is_err());
        assert!(plain_run(&[1.0, f64::INFINITY], 1.0).is_err());
    }

    #[test]
    fn agreement_bars() {
        // one comparison: the two-sided 95% normal quantile
        assert!((family_quantile(1).unwrap() - 1.959964).abs() < 1e-5);
        // twelve: 0.05 / 24 in each tail
        assert!((family_quantile(12).unwrap() - 2.865260).abs() < 1e-5);
        assert!(family_quantile(0).is_err());

        let make = |factorial: f64, other: f64| Agreement {
            label: "x".into(),
            what: "sigma_L".into(),
            factorial: (factorial, 0.3),
            other: (other, 0.4),
            bar: 0.0,
        };
        // combined spread 0.5, bar 0.98: just inside and just past, in both orders
        let mut cases = [make(10.0, 10.97), make(10.0, 10.99), make(10.99, 10.0), make(10.97, 10.0)];
        set_bars(&mut cases).unwrap();
        let quantile = family_quantile(4).unwrap();
        assert!((cases[0].bar - quantile * 0.5).abs() < 1e-12);
        let mut single = [make(10.0, 10.97)];
        set_bars(&mut single).unwrap();
        assert!(single[0].passes());
        let mut past = [make(10.0, 10.99)];
        set_bars(&mut past).unwrap();
        assert!(!past[0].passes());
        let mut past_swapped = [make(10.99, 10.0)];
        set_bars(&mut past_swapped).unwrap();
        assert!(!past_swapped[0].passes());
        let mut garbled = [Agreement { factorial: (1.0, f64::NAN), ..make(1.0, 1.0) }];
        assert!(set_bars(&mut garbled).is_err());
    }

    /// The plain run's mean square against a hand calculation.
    #[test]
    fn plain_run_by_hand() {
        let (mean_square, error, deviation) = plain_run(&[1.0, 3.0, 2.0, 4.0], 2.0).unwrap();
        // deviations 1, 1, 0, 4: mean 1.5, sample variance 3, error sqrt(3 / 4)
        assert!((mean_square - 1.5).abs() < 1e-12);
        assert!((error - 0.75f64.sqrt()).abs() < 1e-12);
        // values mean 2.5, squares 2.25 0.25 0.25 2.25, variance 5 / 3
        assert!((deviation - (5.0f64 / 3.0).sqrt()).abs() < 1e-12);
    }
}
