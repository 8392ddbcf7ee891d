// ---------------------------------------------------------------------------
// check/aocv.rs : direct chain runs against the written depth derates
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, ensure, Context, Result};
use rayon::prelude::*;

use super::draws::{Geometry, Printer, Table as DrawTable};
use super::library;
use super::regression::{self, Variable};
use super::{mismatch_section, models};
use crate::bench::{self, Setup, Switches};
use crate::chain::{self, Chain};
use crate::char;
use crate::deck;
use crate::kit;

/// Study names that enter the deck seeds: the unseen depths, and depth 1 on
/// seeds of its own.
pub const STUDY: &str = "aocv-check";
pub const DEPTH_ONE_STUDY: &str = "aocv-check-one";
/// Sigmas a derate is taken at.
pub const SIGMAS: f64 = 3.0;

pub fn edge(launch_rise: bool) -> &'static str {
    if launch_rise {
        "rise"
    } else {
        "fall"
    }
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// One chain's direct figures over the check's samples, ps.
#[derive(Clone, Debug, PartialEq)]
pub struct Reference {
    pub launch_rise: bool,
    pub samples: usize,
    pub regressors: usize,
    pub mean: f64,
    pub sigma: f64,
    /// Pairs-bootstrap deviation of `sigma`.
    pub spread: f64,
    pub plain: f64,
    pub interval: (f64, f64),
    pub r_squared: f64,
}

impl Reference {
    pub fn ratio(&self) -> f64 {
        SIGMAS * self.sigma / self.mean
    }
}

/// The reference derates at one depth against the written ones.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Compared {
    pub launch_rise: bool,
    pub reference_late: f64,
    pub reference_early: f64,
    pub written_late: f64,
    pub written_early: f64,
}

impl Compared {
    /// From each launching edge's reference, taking the larger 3σ/mean.
    pub fn new(references: &[Reference], written: (f64, f64)) -> Result<Compared> {
        let first = references.first().ok_or_else(|| anyhow!("no chains"))?;
        let mut chosen = first;
        for reference in &references[1..] {
            if reference.ratio() > chosen.ratio() {
                chosen = reference;
            }
        }
        let ratio = chosen.ratio();
        ensure!(ratio.is_finite() && ratio >= 0.0, "3σ/mean is {ratio}");
        let (written_early, written_late) = written;
        ensure!(written_early.is_finite() && written_late.is_finite(), "written derates {written_early} and {written_late} are not finite");
        Ok(Compared { launch_rise: chosen.launch_rise, reference_late: 1.0 + ratio, reference_early: 1.0 - ratio, written_late, written_early })
    }

    pub fn late_error(&self) -> f64 {
        self.written_late - self.reference_late
    }

    pub fn early_error(&self) -> f64 {
        self.written_early - self.reference_early
    }

    /// The larger of the two errors, either sign.
    pub fn error(&self) -> f64 {
        self.late_error().abs().max(self.early_error().abs())
    }

    pub fn passes(&self, bar: f64) -> bool {
        self.error() <= bar
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct DepthFigure {
    pub cell: String,
    pub depth: usize,
    pub references: Vec<Result<Reference, String>>,
    pub result: Result<Compared, String>,
}

impl DepthFigure {
    pub fn passes(&self, bar: f64) -> bool {
        self.result.as_ref().is_ok_and(|c| c.passes(bar))
    }

    pub fn line(&self, bar: f64) -> String {
        let cell = self.cell.trim_start_matches("sky130_fd_sc_hd__");
        match &self.result {
            Ok(c) => format!(
                "{} {cell} depth {}: late {:.4} written, {:.4} direct, error {:+.4}; early {:.4} written, {:.4} direct, error {:+.4}; bar {bar} ({} launch)",
                if c.passes(bar) { "pass" } else { "MISS" },
                self.depth,
                c.written_late,
                c.reference_late,
                c.late_error(),
                c.written_early,
                c.reference_early,
                c.early_error(),
                edge(c.launch_rise)
            ),
            Err(reason) => format!("NO FIGURE {cell} depth {}: {reason}", self.depth),
        }
    }
}

/// Cells whose derates missed at some depth, with every error that missed.
pub fn misses(figures: &[DepthFigure], bar: f64) -> BTreeMap<String, String> {
    let mut found: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for figure in figures.iter().filter(|f| !f.passes(bar)) {
        let text = match &figure.result {
            Ok(c) => format!(
                "depth {}: late {:.4} against {:.4} direct, early {:.4} against {:.4}, error {:.4} over {bar}",
                figure.depth,
                c.written_late,
                c.reference_late,
                c.written_early,
                c.reference_early,
                c.error()
            ),
            Err(reason) => format!("depth {}: no figure ({reason})", figure.depth),
        };
        found.entry(figure.cell.clone()).or_default().push(text);
    }
    found.into_iter().map(|(cell, texts)| (cell, texts.join("; "))).collect()
}

// ---------------------------------------------------------------------------
// Chain variables
// ---------------------------------------------------------------------------

/// The cell's variables on every counted stage, each in the group of its
/// finger group and the edge at its stage's input.
/// `inputs` holds the edge at each stage's input, from the first counted stage.
pub fn chain_variables(cell: &[Variable], printers: &BTreeMap<String, Printer>, geometries: &BTreeMap<String, Geometry>, inputs: &[bool]) -> Result<Vec<Variable>> {
    let mut found = Vec::new();
    for (k, &rise) in (1..).zip(inputs) {
        let input = edge(rise);
        for variable in cell {
            let geometry = geometries.get(&variable.device).ok_or_else(|| anyhow!("no geometry of {}", variable.device))?;
            let printer = printers.get(&geometry.name()).ok_or_else(|| anyhow!("no printer for {}", geometry.name()))?;
            found.push(Variable {
                vector: printer.vector(&format!("{}.{}", chain::stage(k), variable.device), &variable.variable),
                group: format!("{} {input} input", variable.group),
                ..variable.clone()
            });
        }
    }
    Ok(found)
}

/// Lines that print every chain variable, and their names.
pub fn prints(variables: &[Variable]) -> (String, Vec<String>) {
    let mut text = String::new();
    let mut names = Vec::new();
    for (k, variable) in variables.iter().enumerate() {
        let _ = writeln!(text, "let q{k} = {}\nprint q{k}", variable.vector);
        names.push(format!("q{k}"));
    }
    (text, names)
}

/// Direct figures of one chain from its delays (ps) and printed draws.
pub fn reference(values: &[f64], draws: &[Vec<f64>], variables: &[Variable], launch_rise: bool, tail: f64, seed: u64) -> Result<Reference> {
    ensure!(values.len() == draws.len(), "{} delays for {} draw rows", values.len(), draws.len());
    let (labels, columns) = regression::regressors(draws, variables)?;
    ensure!(
        values.len() >= regression::SAMPLES_PER_REGRESSOR * labels.len(),
        "{} samples for {} regressors",
        values.len(),
        labels.len()
    );
    let fit = regression::fit(values, &columns)?;
    Ok(Reference {
        launch_rise,
        samples: values.len(),
        regressors: labels.len(),
        mean: values.iter().sum::<f64>() / values.len() as f64,
        sigma: fit.sigma,
        spread: regression::regression_spread(values, &columns, seed)?,
        plain: regression::plain_sigma(values)?,
        interval: regression::plain_interval(values, tail, seed)?,
        r_squared: fit.r_squared,
    })
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Inputs of one check of the written derates.
pub struct Inputs<'a> {
    pub context: &'a Setup,
    pub library_dir: &'a Path,
    pub draws: &'a DrawTable,
    pub samples: usize,
    pub jobs: usize,
    /// Hold BEYOND_FIT too.
    pub beyond_fit: bool,
}

/// A depth past the fitted ones, where the table is extrapolated from
/// depths 1 to 8 and the launching edge that sets it can change.
pub const BEYOND_FIT: usize = 16;

pub struct Checked {
    pub figures: Vec<DepthFigure>,
    pub tail: f64,
    pub cpu_seconds: Vec<(String, f64)>,
}

/// Depths the check holds: 1, then the spec's unseen depths, then BEYOND_FIT where asked.
pub fn depths(unseen: &[usize], beyond_fit: bool) -> Vec<usize> {
    let mut found = vec![1];
    found.extend(unseen.iter().copied().filter(|&d| d != 1));
    if beyond_fit && !found.contains(&BEYOND_FIT) {
        found.push(BEYOND_FIT);
    }
    found
}

pub fn run(inputs: &Inputs) -> Result<Checked> {
    let context = inputs.context;
    let spec = &context.spec;
    let section = mismatch_section(context)?;
    let depths = depths(&spec.aocv.unseen_depths, inputs.beyond_fit);
    let tail = regression::tail(context.cells.len() * depths.len() * 2)?;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(inputs.jobs).build()?;
    let mut figures = Vec::new();
    let mut cpu_seconds = Vec::new();
    for entry in &context.cells {
        let before = context.runner.stats.lock().unwrap().cpu_seconds;
        let found = pool.install(|| cell_figures(inputs, entry, &section, &depths, tail));
        match found {
            Ok(found) => figures.extend(found),
            Err(error) => {
                let reason = format!("{error:#}");
                for &depth in &depths {
                    figures.push(DepthFigure { cell: entry.name.clone(), depth, references: Vec::new(), result: Err(reason.clone()) });
                }
            }
        }
        cpu_seconds.push((entry.name.clone(), context.runner.stats.lock().unwrap().cpu_seconds - before));
    }
    Ok(Checked { figures, tail, cpu_seconds })
}

/// The check's own model lines of one cell, its device vectors by geometry,
/// each device's geometry and every printed variable with its table sigma.
pub struct CellDraws {
    pub own: bench::Models,
    pub printers: BTreeMap<String, Printer>,
    pub geometries: BTreeMap<String, Geometry>,
    pub variables: Vec<Variable>,
}

pub fn cell_draws(context: &Setup, cell: &str, section: &kit::Section, draws: &DrawTable) -> Result<CellDraws> {
    let subckt = kit::read_subckt(&context.paths.netlist, cell)?;
    let own = models(&context.build, section, &kit::bins::usages(&[&subckt])?)?;
    let own = bench::Models { text: own.text, files: own.files };
    let mut printers = BTreeMap::new();
    let mut geometries = BTreeMap::new();
    for device in &subckt.devices {
        let geometry = Geometry::of(device)?;
        if !printers.contains_key(&geometry.name()) {
            printers.insert(geometry.name(), Printer::new(&geometry, &own.files)?);
        }
        geometries.insert(device.name.clone(), geometry);
    }
    let variables = regression::variables(&subckt, draws, &printers)?;
    Ok(CellDraws { own, printers, geometries, variables })
}

fn cell_figures(inputs: &Inputs, entry: &crate::spec::CellEntry, section: &kit::Section, depths: &[usize], tail: f64) -> Result<Vec<DepthFigure>> {
    let context = inputs.context;
    let check_seed = context.spec.monte_carlo.check_seed;
    let (bench, cell) = char::model(context, entry)?;
    let job = char::nominal_job(context, &bench, &cell, &|_| {})?;
    let CellDraws { own, printers, geometries, variables } = cell_draws(context, &entry.name, section, inputs.draws)?;
    let written = library::read_derates(&inputs.library_dir.join(format!("{}.lib", entry.name)), &entry.name)?;

    // chains and their windows
    let arc = chain::data_arc(&cell, entry.chain_pin())?;
    let slew = chain::middle_slew(&job, arc)?;
    let mut chains = Vec::new();
    for &depth in depths {
        for launch_rise in [true, false] {
            chains.push(Chain { arc, side: 0, depth, launch_rise, slew });
        }
    }
    let windows = chains.par_iter().map(|c| chain::nominal(&job, c).map(|(_, w)| w).with_context(|| c.label(&job))).collect::<Result<Vec<_>>>()?;
    let chain_variables = chains
        .iter()
        .map(|c| {
            let inputs = (0..c.depth).map(|k| c.edge_after(&job, k)).collect::<Result<Vec<bool>>>()?;
            chain_variables(&variables, &printers, &geometries, &inputs)
        })
        .collect::<Result<Vec<_>>>()?;

    // samples, both edges of a depth in one deck
    let by_depth: Vec<Vec<usize>> = depths.iter().map(|&d| (0..chains.len()).filter(|&c| chains[c].depth == d).collect()).collect();
    let work: Vec<(usize, usize)> = (0..by_depth.len()).flat_map(|d| (0..inputs.samples).map(move |s| (d, s))).collect();
    let found = chain::every_sample(&work, |d, sample| {
        let members = &by_depth[d];
        let first = &chains[members[0]];
        let study = if first.depth == 1 { DEPTH_ONE_STUDY } else { STUDY };
        let (text, names) = prints(&chain_variables[members[0]]);
        let frame = chain::Frame {
            sample,
            seed: deck::seed(check_seed, study, &format!("depth{}", first.depth), &entry.name, sample),
            switches: Switches::OFF,
            die: None,
            models: Some(&own),
            parameters: String::new(),
            prints: text,
            printed: names.clone(),
            between: Vec::new(),
        };
        let runs: Vec<(&Chain, &crate::bench::Window)> = members.iter().map(|&c| (&chains[c], &windows[c])).collect();
        let (measures, outcome) = chain::run_edges(&job, &runs, &frame)?;
        let draws = names.iter().map(|n| outcome.get(n)).collect::<Result<Vec<f64>>>()?;
        Ok((measures.iter().map(|m| m.delay * 1e12).collect::<Vec<f64>>(), draws))
    })?;
    let mut runs: Vec<((usize, usize), (f64, Vec<f64>))> = Vec::new();
    for ((d, s), (delays, draws)) in found {
        for (k, &c) in by_depth[d].iter().enumerate() {
            runs.push(((c, s), (delays[k], draws.clone())));
        }
    }

    // figures
    let mut figures = Vec::new();
    for &depth in depths {
        let mut references = Vec::new();
        for (c, chain) in chains.iter().enumerate().filter(|(_, c)| c.depth == depth) {
            let mut own_runs: Vec<&((usize, usize), (f64, Vec<f64>))> = runs.iter().filter(|((k, _), _)| *k == c).collect();
            own_runs.sort_by_key(|((_, s), _)| *s);
            let values: Vec<f64> = own_runs.iter().map(|(_, (delay, _))| *delay).collect();
            let draws: Vec<Vec<f64>> = own_runs.iter().map(|(_, (_, d))| d.clone()).collect();
            let seed = deck::seed(check_seed, "aocv-check-bootstrap", &format!("depth{depth}/{}", edge(chain.launch_rise)), &entry.name, 0);
            references.push(reference(&values, &draws, &chain_variables[c], chain.launch_rise, tail, seed).map_err(|e| format!("{} launch: {e:#}", edge(chain.launch_rise))));
        }
        let result = (|| -> Result<Compared> {
            let found: Vec<Reference> = references.iter().map(|r| r.clone().map_err(|e| anyhow!(e))).collect::<Result<_>>()?;
            Compared::new(&found, written.at(depth)?)
        })();
        figures.push(DepthFigure { cell: entry.name.clone(), depth, references, result: result.map_err(|e| format!("{e:#}")) });
    }
    Ok(figures)
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

pub fn report(run: &str, checked: &Checked, bar: f64, misses: &BTreeMap<String, String>, samples: usize, seed: u64) -> String {
    let mut text = String::from("# Epav AOCV check\n\n");
    let _ = writeln!(
        text,
        "Made by {run}. Each cell's written derates at depth 1 and at the unseen depths are held within \
         {bar} of direct chain runs: {samples} samples a chain and launching edge on check seed {seed} with the \
         kit's `tt_mm` switch lines, and the check's own regression on the printed draws summed per finger group \
         and switching direction over the stages. Depth 1 runs on seeds of its own.\n"
    );
    let passed = checked.figures.iter().filter(|f| f.passes(bar)).count();
    let _ = writeln!(text, "{passed} of {} figures pass.\n", checked.figures.len());

    text += "## 1. Derates\n\nThe table gives the written derates against the direct ones, and each error beside the bar.\n\n";
    text += "| cell | depth | late written | late direct | late error | early written | early direct | early error | bar | edge | verdict |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for figure in &checked.figures {
        let cell = figure.cell.trim_start_matches("sky130_fd_sc_hd__");
        match &figure.result {
            Ok(c) => {
                let _ = writeln!(
                    text,
                    "| {cell} | {} | {:.4} | {:.4} | {:+.4} | {:.4} | {:.4} | {:+.4} | {bar} | {} | {} |",
                    figure.depth,
                    c.written_late,
                    c.reference_late,
                    c.late_error(),
                    c.written_early,
                    c.reference_early,
                    c.early_error(),
                    edge(c.launch_rise),
                    if c.passes(bar) { "pass" } else { "miss" }
                );
            }
            Err(reason) => {
                let _ = writeln!(text, "| {cell} | {} | - | - | - | - | - | - | {bar} | - | no figure: {} |", figure.depth, reason.replace('|', "/"));
            }
        }
    }

    let _ = writeln!(
        text,
        "\n## 2. Chains\n\nThe table gives each chain's direct figures in ps, with the pairs-bootstrap spread of the regression sigma and the \
         percentile interval of the plain sigma at {:.2e} in each tail (Bonferroni over the figures).\n",
        checked.tail
    );
    text += "| cell | depth | edge | samples | regressors | mean | sigma | spread | plain | interval | R² | 3σ/mean |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for figure in &checked.figures {
        let cell = figure.cell.trim_start_matches("sky130_fd_sc_hd__");
        for reference in &figure.references {
            match reference {
                Ok(r) => {
                    let _ = writeln!(
                        text,
                        "| {cell} | {} | {} | {} | {} | {:.3} | {:.4} | {:.4} | {:.4} | {:.4} to {:.4} | {:.4} | {:.4} |",
                        figure.depth,
                        edge(r.launch_rise),
                        r.samples,
                        r.regressors,
                        r.mean,
                        r.sigma,
                        r.spread,
                        r.plain,
                        r.interval.0,
                        r.interval.1,
                        r.r_squared,
                        r.ratio()
                    );
                }
                Err(reason) => {
                    let _ = writeln!(text, "| {cell} | {} | - | - | - | - | - | - | - | - | - | {} |", figure.depth, reason.replace('|', "/"));
                }
            }
        }
    }

    misses_and_cost(&mut text, misses, &checked.cpu_seconds, 3);
    text
}

/// A derate check report's last sections, numbered from `section`: the cells
/// whose derates were taken out, or a line that none was, and each cell's cost.
pub fn misses_and_cost(text: &mut String, misses: &BTreeMap<String, String>, cpu_seconds: &[(String, f64)], section: usize) {
    if misses.is_empty() {
        *text += "\nNo cell missed.\n";
    } else {
        let _ = write!(text, "\n## {section}. Misses\n\nThese cells' derates were taken out of their libraries.\n\n| cell | error |\n|---|---|\n");
        for (cell, reason) in misses {
            let _ = writeln!(text, "| {} | {} |", cell.trim_start_matches("sky130_fd_sc_hd__"), reason.replace('|', "/"));
        }
    }
    let _ = write!(text, "\n## {}. Cost\n\n| cell | ngspice cpu-seconds |\n|---|---|\n", section + 1);
    for (cell, cpu) in cpu_seconds {
        let _ = writeln!(text, "| {} | {cpu:.1} |", cell.trim_start_matches("sky130_fd_sc_hd__"));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reference(launch_rise: bool, mean: f64, sigma: f64) -> Reference {
        Reference { launch_rise, samples: 100, regressors: 4, mean, sigma, spread: 0.01, plain: sigma, interval: (0.9 * sigma, 1.1 * sigma), r_squared: 0.99 }
    }

    #[test]
    fn larger_ratio_edge_either_order() {
        for (rise, fall) in [((30.0, 1.2), (35.0, 0.4)), ((35.0, 0.4), (30.0, 1.2))] {
            let compared = Compared::new(&[reference(true, rise.0, rise.1), reference(false, fall.0, fall.1)], (0.88, 1.12)).unwrap();
            assert!((compared.reference_late - 1.12).abs() < 1e-12, "{compared:?}");
            assert!((compared.reference_early - 0.88).abs() < 1e-12);
            assert_eq!(compared.launch_rise, rise.1 > fall.1);
        }
    }

    #[test]
    fn bar_just_past_in_both_directions() {
        let direct = [reference(true, 30.0, 1.2)];
        for (late, early, passes) in [
            (1.1399, 0.8801, true),
            (1.1401, 0.88, false),
            (1.0999, 0.88, false),
            (1.12, 0.8999, true),
            (1.12, 0.9001, false),
            (1.12, 0.8599, false),
        ] {
            let compared = Compared::new(&direct, (early, late)).unwrap();
            assert_eq!(compared.passes(0.02), passes, "late {late} early {early}: {compared:?}");
        }
    }

    #[test]
    fn swapped_written_derates_miss() {
        let compared = Compared::new(&[reference(true, 30.0, 1.2)], (1.12, 0.88)).unwrap();
        assert!((compared.error() - 0.24).abs() < 1e-12);
        assert!(!compared.passes(0.02));
    }

    #[test]
    fn missing_or_garbled_figures_fail() {
        assert!(Compared::new(&[], (0.9, 1.1)).is_err());
        assert!(Compared::new(&[reference(true, 30.0, 1.2)], (f64::NAN, 1.1)).is_err());
        assert!(Compared::new(&[reference(true, 0.0, 1.2)], (0.9, 1.1)).is_err());
        let figures = vec![
            DepthFigure { cell: "nokit_inv".into(), depth: 1, references: Vec::new(), result: Err("no ocv_derate_group".into()) },
            DepthFigure { cell: "nokit_inv".into(), depth: 3, references: Vec::new(), result: Ok(Compared::new(&[reference(true, 90.0, 2.0)], (0.94, 1.06)).unwrap()) },
        ];
        let found = misses(&figures, 0.02);
        assert_eq!(found.len(), 1);
        assert!(found["nokit_inv"].contains("no ocv_derate_group") && !found["nokit_inv"].contains("depth 3"));
    }

    #[test]
    fn depth_one_first() {
        assert_eq!(depths(&[3, 6], false), vec![1, 3, 6]);
        assert_eq!(depths(&[1, 3], false), vec![1, 3]);
        assert_eq!(depths(&[3, 6], true), vec![1, 3, 6, 16]);
    }

}
