// ---------------------------------------------------------------------------
// check/path.rs : timed paths in ngspice Monte Carlo
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{anyhow, bail, ensure, Context, Result};
use rayon::prelude::*;

use super::aocv::{edge, prints, reference, Reference};
use super::compose;
use super::draws::{Geometry, Printer, Table as DrawTable};
use super::regression::{self, Variable};
use super::{mismatch_section, models};
use crate::bench::{self, Setup, Window};
use crate::cell::TimingType;
use crate::chain::{self, path as bench_path};
use crate::char::{self, Job};
use crate::deck;
use crate::kit::{self, shipped::Shipped};
use crate::spec::PathEntry;

/// Study name that enters the deck seeds.
pub const STUDY: &str = "path";

/// One stage of a path as ngspice ran it.
#[derive(Clone, Debug, PartialEq)]
pub struct StageLabel {
    pub cell: String,
    pub input: String,
    pub output: String,
    pub timing_type: String,
}

/// One launch of the path: its edges, nominal delay and Monte Carlo figures, ps.
#[derive(Clone, Debug, PartialEq)]
pub struct Launch {
    pub launch_rise: bool,
    pub output_rise: bool,
    pub nominal: f64,
    pub step: f64,
    pub reference: Reference,
}

impl Launch {
    pub fn late(&self) -> f64 {
        self.reference.mean + super::aocv::SIGMAS * self.reference.sigma
    }

    pub fn early(&self) -> f64 {
        self.reference.mean - super::aocv::SIGMAS * self.reference.sigma
    }
}

/// The path's ngspice figures.
#[derive(Clone, Debug)]
pub struct PathReference {
    pub name: String,
    /// The library's driver waveform at this slew (ns) drives the first input.
    pub slew: f64,
    pub latch: bool,
    pub stages: Vec<StageLabel>,
    pub launches: Vec<Launch>,
    pub samples: usize,
    pub cpu_seconds: f64,
    /// The path for OpenSTA and its launching port.
    pub verilog: String,
    pub launch: String,
    /// Distance of the far die from the reference die in um, and the
    /// correlation of their process terms, where the run took pairs of dies.
    pub distance: Option<(f64, f64)>,
}

/// What one path check needs.
pub struct Inputs<'a> {
    pub context: &'a Setup,
    pub path: &'a PathEntry,
    pub draws: &'a DrawTable,
    pub samples: usize,
    pub jobs: usize,
}

/// The arc a path stage runs through: a latch's enable arc where the latch
/// launches the path, else the cell's chain arc.
pub fn stage_arc(cell: &crate::cell::Cell, entry: &crate::spec::CellEntry, first: bool) -> Result<usize> {
    if let (true, Some(latch)) = (first, cell.latch.as_ref()) {
        return cell
            .arcs
            .iter()
            .position(|a| a.timing_type == TimingType::RisingEdge && a.input == latch.enable)
            .ok_or_else(|| anyhow!("{}: no arc from the enable {}", cell.name, latch.enable));
    }
    chain::data_arc(cell, entry.chain_pin())
}

/// Each stage's printed variables, grouped by cell, finger group and the edge
/// at the stage's input, under one launch.
fn path_variables(
    stages: &[(String, kit::Subckt)],
    cell_variables: &BTreeMap<String, Vec<Variable>>,
    printers: &BTreeMap<String, Printer>,
    edges: &[(bool, bool)],
) -> Result<Vec<Variable>> {
    let mut found = Vec::new();
    for (k, ((cell, subckt), (input, _))) in stages.iter().zip(edges).enumerate() {
        let own = cell_variables.get(cell).ok_or_else(|| anyhow!("no variables of {cell}"))?;
        for variable in own {
            let device = subckt.devices.iter().find(|d| d.name == variable.device).ok_or_else(|| anyhow!("{cell} has no device {}", variable.device))?;
            let geometry = Geometry::of(device)?;
            let printer = printers.get(&geometry.name()).ok_or_else(|| anyhow!("no printer for {}", geometry.name()))?;
            found.push(Variable {
                vector: printer.vector(&format!("{}.{}", chain::stage(k + 1), variable.device), &variable.variable),
                group: format!("{} {} {} input", cell.trim_start_matches("sky130_fd_sc_hd__"), variable.group, edge(*input)),
                ..variable.clone()
            });
        }
    }
    Ok(found)
}

/// The path as a Verilog netlist for OpenSTA: stages u1 to uN, one load
/// copy, side inputs tied to their sensitising levels. Returns the text and
/// the launching port; the path ends at port y.
pub fn verilog(path: &bench_path::Path, top: &str) -> Result<(String, String)> {
    let latch = path.latch_launch()?;
    let count = path.stages.len();
    let net = |k: usize| if k == count { "y".to_string() } else { format!("n{k}") };
    let first = &path.stages[0];
    let launch = if latch { first.job.cell.arcs[first.arc].input.to_ascii_lowercase() } else { "a".to_string() };
    let mut ports = vec![launch.clone()];
    if latch {
        ports.push("d".to_string());
    }
    let mut body = String::new();
    let mut instance = |name: &str, stage: &bench_path::Stage, input: String, output: String, data: bool| -> Result<()> {
        let cell = stage.job.cell;
        let arc = &cell.arcs[stage.arc];
        let levels = arc.side_states.first().ok_or_else(|| anyhow!("{}: {} -> {} has no side state", cell.name, arc.input, arc.output))?;
        let mut pins = Vec::new();
        for pin in &cell.pins {
            let net = if pin.name == arc.input {
                input.clone()
            } else if pin.name == arc.output {
                output.clone()
            } else if data && cell.latch.as_ref().is_some_and(|l| l.data == pin.name) {
                "d".to_string()
            } else if pin.direction == crate::cell::Direction::Input {
                let high = *levels.get(&pin.name).ok_or_else(|| anyhow!("{}: no side level for {}", cell.name, pin.name))?;
                if high { "1'b1" } else { "1'b0" }.to_string()
            } else {
                bail!("{}: a second output {} on a path stage", cell.name, pin.name);
            };
            pins.push(format!(".{}({net})", pin.name));
        }
        body += &format!("    {} {name} ({});\n", cell.name, pins.join(", "));
        Ok(())
    };
    for (k, stage) in path.stages.iter().enumerate() {
        let input = if k == 0 { launch.clone() } else { net(k) };
        instance(&format!("u{}", k + 1), stage, input, net(k + 1), k == 0 && latch)?;
    }
    let last = path.stages.last().ok_or_else(|| anyhow!("path {} has no stages", path.name))?;
    instance("uload", last, net(count), "open_load".to_string(), false)?;
    let wires: Vec<String> = (1..count).map(net).chain(["open_load".to_string()]).collect();
    let text = format!(
        "// {top} : the timed path {}, written by epav path\n\nmodule {top} ({}, y);\n    input  {};\n    output y;\n    wire   {};\n\n{body}endmodule\n",
        path.name,
        ports.join(", "),
        ports.join(", "),
        wires.join(", ")
    );
    Ok((text, launch))
}

/// Runs the path at nominal and `samples` samples under local mismatch on
/// the check seed, both launches in one deck, and fits each launch's sigma
/// by the check's regression on every device's printed draws.
pub fn run(inputs: &Inputs) -> Result<PathReference> {
    run_with(inputs, None)
}

/// Runs the path on pairs of dies `distance` um apart: each sample's far die
/// with mismatch less its reference die, as the distance check takes them.
/// Each launch's sigma is the check's regression on both dies' draws and
/// the far die's printed mismatch.
pub fn run_distance(inputs: &Inputs, distance: f64) -> Result<PathReference> {
    run_with(inputs, Some(distance))
}

fn run_with(inputs: &Inputs, distance: Option<f64>) -> Result<PathReference> {
    let context = inputs.context;
    let entry = inputs.path;
    let cpu_before = context.runner.stats.lock().unwrap().cpu_seconds;

    // cells, their jobs and the path
    let mut names: Vec<&String> = Vec::new();
    for name in &entry.stages {
        if !names.contains(&name) {
            names.push(name);
        }
    }
    let mut modelled = Vec::new();
    for name in &names {
        let cell_entry = context.cells.iter().find(|c| &c.name == *name).ok_or_else(|| anyhow!("path {}: {name} is not in the cell list", entry.name))?;
        let (bench, cell) = char::model(context, cell_entry).with_context(|| format!("path {}", entry.name))?;
        modelled.push((cell_entry.clone(), bench, cell));
    }
    let jobs = modelled.iter().map(|(_, bench, cell)| char::nominal_job(context, bench, cell, &|_| {})).collect::<Result<Vec<Job>>>()?;
    let mut stages = Vec::new();
    for (k, name) in entry.stages.iter().enumerate() {
        let index = names.iter().position(|n| *n == name).expect("listed above");
        let (cell_entry, _, cell) = &modelled[index];
        stages.push(bench_path::Stage { job: &jobs[index], arc: stage_arc(cell, cell_entry, k == 0)? });
    }
    let first = &stages[0];
    let slew = chain::middle_slew(first.job, first.arc)?;
    let path = bench_path::Path { name: entry.name.clone(), stages, slew };
    let latch = path.latch_launch()?;

    // model lines: the section as it stands for nominal runs, its mismatch twin for samples
    let subckts: Vec<(String, kit::Subckt)> = entry.stages.iter().map(|name| Ok((name.clone(), kit::read_subckt(&context.paths.netlist, name)?))).collect::<Result<_>>()?;
    let usages = kit::bins::usages(&subckts.iter().map(|(_, s)| s).collect::<Vec<_>>())?;
    let nominal_models = models(&context.build, &context.section, &usages)?;
    let nominal_models = bench::Models { text: nominal_models.text, files: nominal_models.files };
    let sample_models = models(&context.build, &mismatch_section(context)?, &usages)?;
    let sample_models = bench::Models { text: sample_models.text, files: sample_models.files };

    // printed variables
    let mut printers = BTreeMap::new();
    let mut cell_variables = BTreeMap::new();
    for (name, subckt) in &subckts {
        for device in &subckt.devices {
            let geometry = Geometry::of(device)?;
            if !printers.contains_key(&geometry.name()) {
                printers.insert(geometry.name(), Printer::new(&geometry, &sample_models.files)?);
            }
        }
        if !cell_variables.contains_key(name) {
            cell_variables.insert(name.clone(), regression::variables(subckt, inputs.draws, &printers)?);
        }
    }
    let launches = [true, false];
    let variables = launches.iter().map(|&rise| path_variables(&subckts, &cell_variables, &printers, &path.edges(rise)?)).collect::<Result<Vec<_>>>()?;
    let (print_text, printed) = prints(&variables[0]);

    // nominal runs set each launch's window
    let nominal = launches.par_iter().map(|&rise| bench_path::nominal(&path, rise, &nominal_models)).collect::<Result<Vec<_>>>()?;
    let windows: Vec<&Window> = nominal.iter().map(|(_, w)| w).collect();

    let seed = context.spec.monte_carlo.check_seed;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(inputs.jobs).build()?;
    let labels = path
        .stages
        .iter()
        .map(|s| {
            let arc = &s.job.cell.arcs[s.arc];
            StageLabel { cell: s.job.cell.name.clone(), input: arc.input.clone(), output: arc.output.clone(), timing_type: arc.timing_type.liberty().to_string() }
        })
        .collect();
    let (verilog, launch) = verilog(&path, &format!("path_{}", path.name))?;

    // pairs of dies
    if let Some(distance) = distance {
        let aocv = &context.spec.aocv;
        let rho = super::distance::correlation(distance, aocv.correlation_length_um, aocv.distance_baseline);
        let kit_file = super::distance::fet_parameters(&sample_models)?;
        let kit_text = std::fs::read_to_string(&kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
        let terms = super::distance::process_terms(&kit_text)?;
        let read = super::distance::terms_read(&terms, &sample_models.files, &subckts.iter().map(|(_, s)| s).collect::<Vec<_>>())?;
        let folder = context.build.join("check/distance").join(format!("path-{}", path.name));
        std::fs::create_dir_all(&folder)?;
        let folder = folder.canonicalize()?;
        let group = format!("{}/distance{distance}", path.name);
        let (parameters, term_prints, term_names) = chain::parameter_prints(&terms);
        let (before_text, before_names) = super::distance::draw_prints(&variables[0], "b");
        let (after_text, after_names) = super::distance::draw_prints(&variables[0], "a");
        let work: Vec<(usize, usize)> = (0..inputs.samples).map(|s| (0, s)).collect();
        let found = pool.install(|| {
            chain::every_sample(&work, |_, sample| {
                let (reference_draws, far_draws) = super::distance::draw_pair(deck::seed(seed, super::distance::STUDY, &group, "-", sample), terms.len(), rho);
                let mut decks = Vec::new();
                for (name, draws) in [("far", &far_draws), ("reference", &reference_draws)] {
                    let file = folder.join(format!("distance{distance}-sample{sample}-{name}.spice"));
                    std::fs::write(&file, super::distance::die_text(&kit_text, draws, &format!("path {group} sample {sample} {name} die"))?)?;
                    let mut models = super::distance::die_models(&sample_models, &kit_file, &file)?;
                    models.text += &parameters;
                    decks.push(models);
                }
                let (rise, fall) = (windows[0], windows[1]);
                let far = bench_path::Prints {
                    text: term_prints.clone() + &before_text,
                    printed: term_names.iter().chain(&before_names).chain(&after_names).cloned().collect(),
                    between: vec![(2, format!("alterparam MC_MM_SWITCH=1\nreset\n{after_text}"))],
                };
                let far_seed = deck::seed(seed, super::distance::FAR_STUDY, &group, "-", sample);
                let (measures, outcome) = bench_path::run(&path, &[(true, rise), (false, fall), (true, rise), (false, fall)], &decks[0], sample, far_seed, &far)?;
                let get = |names: &[String], outcome: &crate::spice::Outcome| names.iter().map(|n| outcome.get(n)).collect::<Result<Vec<f64>>>();
                let (far_terms, before, after) = (get(&term_names, &outcome)?, get(&before_names, &outcome)?, get(&after_names, &outcome)?);
                let reference_prints = bench_path::Prints { text: term_prints.clone(), printed: term_names.clone(), between: Vec::new() };
                let reference_seed = deck::seed(seed, super::distance::REFERENCE_STUDY, &group, "-", sample);
                let (reference, outcome) = bench_path::run(&path, &[(true, rise), (false, fall)], &decks[1], sample, reference_seed, &reference_prints)?;
                let ps = |m: &chain::Measure| m.delay * 1e12;
                Ok(super::distance::Sample {
                    far_without: vec![ps(&measures[0]), ps(&measures[1])],
                    far_with: vec![ps(&measures[2]), ps(&measures[3])],
                    reference: reference.iter().map(ps).collect(),
                    far_terms,
                    reference_terms: get(&term_names, &outcome)?,
                    before,
                    after,
                    far_draws,
                    reference_draws,
                })
            })
        })?;
        let mut rows: Vec<(usize, &super::distance::Sample)> = found.iter().map(|((_, s), sample)| (*s, sample)).collect();
        rows.sort_by_key(|(s, _)| *s);
        let samples: Vec<&super::distance::Sample> = rows.into_iter().map(|(_, sample)| sample).collect();
        let tail = regression::tail(launches.len())?;
        let mut found_launches = Vec::new();
        let columns = super::distance::columns(&samples, &variables[0], &read).with_context(|| format!("path {}", path.name))?;
        for (k, &rise) in launches.iter().enumerate() {
            let figure = super::distance::edge_figure(&columns, k, rise, rho).with_context(|| path.label(rise))?;
            let differences: Vec<f64> = samples.iter().map(|s| s.far_with[k] - s.reference[k]).collect();
            let boot = deck::seed(seed, "path-distance-bootstrap", &format!("{group}/{}", edge(rise)), "-", 0);
            let reference = Reference {
                launch_rise: rise,
                samples: figure.samples,
                regressors: figure.regressors,
                mean: figure.mean,
                sigma: figure.sigma,
                spread: figure.sigma_spread,
                plain: figure.plain,
                interval: regression::plain_interval(&differences, tail, boot)?,
                r_squared: figure.r_squared,
            };
            found_launches.push(Launch { launch_rise: rise, output_rise: path.output_rise(rise)?, nominal: nominal[k].0.delay * 1e12, step: nominal[k].1.step, reference });
        }
        return Ok(PathReference {
            verilog,
            launch,
            name: path.name.clone(),
            slew,
            latch,
            stages: labels,
            launches: found_launches,
            samples: inputs.samples,
            cpu_seconds: context.runner.stats.lock().unwrap().cpu_seconds - cpu_before,
            distance: Some((distance, rho)),
        });
    }

    // samples, both launches in one deck
    let work: Vec<(usize, usize)> = (0..inputs.samples).map(|s| (0, s)).collect();
    let found = pool.install(|| {
        chain::every_sample(&work, |_, sample| {
            let runs: Vec<(bool, &Window)> = launches.iter().copied().zip(windows.iter().copied()).collect();
            let deck_seed = deck::seed(seed, STUDY, &path.name, "-", sample);
            let prints = bench_path::Prints { text: print_text.clone(), printed: printed.clone(), between: Vec::new() };
            let (measures, outcome) = bench_path::run(&path, &runs, &sample_models, sample, deck_seed, &prints)?;
            let draws = printed.iter().map(|n| outcome.get(n)).collect::<Result<Vec<f64>>>()?;
            Ok((measures.iter().map(|m| m.delay * 1e12).collect::<Vec<f64>>(), draws))
        })
    })?;
    let mut rows: Vec<(usize, Vec<f64>, Vec<f64>)> = found.into_iter().map(|((_, s), (delays, draws))| (s, delays, draws)).collect();
    rows.sort_by_key(|(s, _, _)| *s);
    let draws: Vec<Vec<f64>> = rows.iter().map(|(_, _, d)| d.clone()).collect();

    // figures
    let tail = regression::tail(launches.len())?;
    let mut found = Vec::new();
    for (k, &rise) in launches.iter().enumerate() {
        let values: Vec<f64> = rows.iter().map(|(_, delays, _)| delays[k]).collect();
        let boot = deck::seed(seed, "path-bootstrap", &format!("{}/{}", path.name, edge(rise)), "-", 0);
        let figure = reference(&values, &draws, &variables[k], rise, tail, boot).with_context(|| path.label(rise))?;
        found.push(Launch { launch_rise: rise, output_rise: path.output_rise(rise)?, nominal: nominal[k].0.delay * 1e12, step: nominal[k].1.step, reference: figure });
    }
    ensure!(found.iter().all(|l| l.reference.mean > 0.0), "path {}: a launch with no positive mean delay", path.name);

    Ok(PathReference {
        verilog,
        launch,
        name: path.name.clone(),
        slew,
        latch,
        stages: labels,
        launches: found,
        samples: inputs.samples,
        cpu_seconds: context.runner.stats.lock().unwrap().cpu_seconds - cpu_before,
        distance: None,
    })
}

// ---------------------------------------------------------------------------
// Gates
// ---------------------------------------------------------------------------

/// The specification's limits on a timed path.
#[derive(Clone, Copy, Debug)]
pub struct Limits {
    pub error_pct: f64,
    pub sigma_error_pct: f64,
}

/// One figure against its reference, ps.
#[derive(Clone, Debug, PartialEq)]
pub struct Gate {
    pub name: String,
    pub model: f64,
    pub reference: f64,
    /// None for a figure reported beside the gates.
    pub limit: Option<f64>,
}

impl Gate {
    pub fn error(&self) -> Result<f64> {
        compose::error_pct(self.model, self.reference)
    }

    pub fn passes(&self) -> Result<bool> {
        match self.limit {
            Some(limit) => compose::within(self.model, self.reference, limit),
            None => Ok(true),
        }
    }

    pub fn verdict(&self) -> String {
        match (self.limit, self.passes()) {
            (None, _) => "reported".to_string(),
            (Some(_), Ok(true)) => "pass".to_string(),
            (Some(_), Ok(false)) => "MISS".to_string(),
            (Some(_), Err(error)) => format!("NO FIGURE: {error:#}"),
        }
    }
}

/// One launch's figures on both sides.
#[derive(Clone, Debug)]
pub struct LaunchFigures {
    pub launch: Launch,
    pub stages: Vec<compose::StagePoint>,
    pub sigmas: Vec<compose::StageSigma>,
    pub composed: compose::Composed,
    pub gates: Vec<Gate>,
    pub beside: Vec<Gate>,
}

/// OpenSTA's report of the path ending on a launch's output edge, which must
/// time the simulated cells from the launch's own edge, and the launch's label.
fn timed_report<'a>(reference: &PathReference, launch: &Launch, reports: &'a [compose::ReportedPath]) -> Result<(String, &'a compose::ReportedPath)> {
    let label = format!("path {} {} launch", reference.name, edge(launch.launch_rise));
    let report = reports.iter().find(|r| r.end_rise == launch.output_rise).ok_or_else(|| anyhow!("{label}: no OpenSTA report ends on the {} edge", edge(launch.output_rise)))?;
    let cells: Vec<&str> = report.stages.iter().map(|s| s.cell.as_str()).collect();
    let simulated: Vec<&str> = reference.stages.iter().map(|s| s.cell.as_str()).collect();
    ensure!(cells == simulated, "{label}: OpenSTA timed {cells:?}, not the simulated {simulated:?}");
    let first = &report.stages[0];
    let launched = if reference.latch { first.output_rise } else { first.input_rise };
    ensure!(launched == launch.launch_rise, "{label}: OpenSTA's path ending {} starts on the other edge", edge(launch.output_rise));
    Ok((label, report))
}

/// OpenSTA's derated and POCV runs of the path and the composition from the
/// written library, each against the ngspice figures of its launch.
pub fn evaluate(reference: &PathReference, derated: &str, pocv: &str, library: &Shipped, limits: &Limits) -> Result<Vec<LaunchFigures>> {
    let ps = library.time_unit_ns * 1e3;
    let reports = compose::parse_reports(derated).context("OpenSTA's path reports")?;
    let arrivals = compose::parse_derated(derated).context("OpenSTA's derated arrivals")?;
    let variances = compose::parse_pocv(pocv).context("OpenSTA's POCV arrivals")?;
    let mut found = Vec::new();
    for launch in &reference.launches {
        let (label, report) = timed_report(reference, launch, &reports)?;

        let sigmas = report.stages.iter().map(|s| compose::stage_sigma(library, s)).collect::<Result<Vec<_>>>().with_context(|| label.clone())?;
        let composed = compose::compose(&sigmas)?;
        let (early, late) = arrivals[&launch.output_rise];
        let variance = variances[&launch.output_rise];
        ensure!(variance.quantile == super::aocv::SIGMAS, "{label}: OpenSTA's POCV quantile is {}, not {}", variance.quantile, super::aocv::SIGMAS);
        let gate = |name: &str, model: f64, reference: f64, limit: Option<f64>| Gate { name: name.to_string(), model, reference, limit };
        let r = &launch.reference;
        found.push(LaunchFigures {
            launch: launch.clone(),
            stages: report.stages.clone(),
            gates: vec![
                gate("derated late against mean + 3σ", late * ps, launch.late(), Some(limits.error_pct)),
                gate("derated early against mean - 3σ", early * ps, launch.early(), Some(limits.error_pct)),
                gate("POCV mean + 3σ against mean + 3σ", variance.late * ps, launch.late(), Some(limits.error_pct)),
                gate("composed sigma against the path sigma", composed.sigma * ps, r.sigma, Some(limits.sigma_error_pct)),
            ],
            beside: vec![
                gate("OpenSTA POCV sigma against the path sigma", variance.sigma * ps, r.sigma, None),
                gate("stage sigmas in quadrature against the path sigma", composed.plain * ps, r.sigma, None),
                gate("nominal arrival against the nominal delay", report.arrival * ps, launch.nominal, None),
                gate("POCV mean against the mean", variance.mean * ps, r.mean, None),
            ],
            sigmas,
            composed,
        });
    }
    Ok(found)
}

/// OpenSTA's derated run of a path on pairs of dies against the ngspice
/// figures of each launch. POCV holds no distance, so only the derated
/// arrivals are gated; the composed sigma and the nominal arrival stand beside.
pub fn evaluate_distance(reference: &PathReference, derated: &str, library: &Shipped, limits: &Limits) -> Result<Vec<LaunchFigures>> {
    ensure!(reference.distance.is_some(), "path {} ran on one die, not on pairs of dies", reference.name);
    let ps = library.time_unit_ns * 1e3;
    let reports = compose::parse_reports(derated).context("OpenSTA's path reports")?;
    let arrivals = compose::parse_derated(derated).context("OpenSTA's derated arrivals")?;
    let mut found = Vec::new();
    for launch in &reference.launches {
        let (label, report) = timed_report(reference, launch, &reports)?;
        let sigmas = report.stages.iter().map(|s| compose::stage_sigma(library, s)).collect::<Result<Vec<_>>>().with_context(|| label.clone())?;
        let composed = compose::compose(&sigmas)?;
        let (early, late) = arrivals[&launch.output_rise];
        let gate = |name: &str, model: f64, reference: f64, limit: Option<f64>| Gate { name: name.to_string(), model, reference, limit };
        found.push(LaunchFigures {
            launch: launch.clone(),
            stages: report.stages.clone(),
            gates: vec![
                gate("derated late against mean + 3σ", late * ps, launch.late(), Some(limits.error_pct)),
                gate("derated early against mean - 3σ", early * ps, launch.early(), Some(limits.error_pct)),
            ],
            beside: vec![
                gate("composed local sigma against the far less reference sigma", composed.sigma * ps, launch.reference.sigma, None),
                gate("nominal arrival against the nominal delay", report.arrival * ps, launch.nominal, None),
            ],
            sigmas,
            composed,
        });
    }
    Ok(found)
}

/// Every gate that misses or has no figure, as lines.
pub fn misses(figures: &[LaunchFigures], name: &str) -> Vec<String> {
    let mut found = Vec::new();
    for figure in figures {
        for gate in &figure.gates {
            if !matches!(gate.passes(), Ok(true)) {
                found.push(format!("path {name} {} launch: {} {}", edge(figure.launch.launch_rise), gate.name, gate.verdict()));
            }
        }
    }
    found
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

fn gate_row(text: &mut String, launch: &Launch, gate: &Gate) {
    let error = gate.error().map_or("-".to_string(), |e| format!("{e:+.2}%"));
    let limit = gate.limit.map_or("-".to_string(), |l| format!("{l}%"));
    let _ = writeln!(text, "| {} | {} | {:.3} | {:.3} | {error} | {limit} | {} |", edge(launch.launch_rise), gate.name, gate.model, gate.reference, gate.verdict());
}

pub fn report(run: &str, reference: &PathReference, figures: &[LaunchFigures], depth: usize, seed: u64, time_unit_ps: f64) -> String {
    let mut text = String::from("# Epav timed path\n\n");
    let cells: Vec<String> = reference.stages.iter().map(|s| format!("{} ({}->{})", s.cell.trim_start_matches("sky130_fd_sc_hd__"), s.input, s.output)).collect();
    let launch = if reference.latch { "opens the latch's enable with its data already at the new level" } else { "drives the first input" };
    let runs = match reference.distance {
        None => format!(
            "ngspice ran {} samples under local mismatch on check seed {seed}, both launches in each deck, with every device's draws printed, and the path sigma is the check's regression on them. \
             OpenSTA timed the same path from the written library, once with every instance derated at depth {depth} by tcl/aocv.tcl and once under POCV.",
            reference.samples
        ),
        Some((distance, rho)) => format!(
            "ngspice ran {} samples on check seed {seed}, each a far die with mismatch less a reference die without, the two dies' process terms jointly normal at correlation {rho:.4} \
             ({distance} um apart), and the sigma is the check's regression on both dies' draws and the far die's printed mismatch. OpenSTA timed the same path with its launch at one corner \
             of a placement and every other cell {distance} um away, every instance derated at depth {depth} and that distance by tcl/aocv.tcl.",
            reference.samples
        ),
    };
    let _ = writeln!(
        text,
        "Made by {run}. Path {} has {} stages: {}. The library's driver waveform at {} ns {launch}, and one copy of the last cell loads the last output. {runs}\n",
        reference.name,
        reference.stages.len(),
        cells.join(", "),
        reference.slew,
    );

    let _ = writeln!(text, "## 1. Gates\n\nThe gates below fail CI when one misses. Times are in ps.\n");
    let _ = writeln!(text, "| launch | figure | model | ngspice | error | limit | verdict |\n|---|---|---|---|---|---|---|");
    for figure in figures {
        for gate in &figure.gates {
            gate_row(&mut text, &figure.launch, gate);
        }
    }

    let _ = writeln!(
        text,
        "\n## 2. Beside the gates\n\nThe figures below are measured, not gated. OpenSTA's POCV adds the stages' variances as if they were independent and carries no slew \
         variation from one stage to the next, so its sigma and the stage sigmas in quadrature leave out the share by which one stage's mismatch moves the next stage's delay through its output slew.\n"
    );
    let _ = writeln!(text, "| launch | figure | model | ngspice | error | limit | verdict |\n|---|---|---|---|---|---|---|");
    for figure in figures {
        for gate in &figure.beside {
            gate_row(&mut text, &figure.launch, gate);
        }
    }

    let _ = writeln!(text, "\n## 3. ngspice\n\nThe table gives each launch's path delay in ps, with the pairs-bootstrap spread of the regression sigma and the percentile interval of the plain sigma.\n");
    let _ = writeln!(text, "| launch | output | nominal | mean | sigma | spread | plain | interval | mean - 3σ | mean + 3σ | regressors | R² | step |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for launch in &reference.launches {
        let r = &launch.reference;
        let _ = writeln!(
            text,
            "| {} | {} | {:.3} | {:.3} | {:.4} | {:.4} | {:.4} | {:.4} to {:.4} | {:.3} | {:.3} | {} | {:.4} | {:.3} |",
            edge(launch.launch_rise),
            edge(launch.output_rise),
            launch.nominal,
            r.mean,
            r.sigma,
            r.spread,
            r.plain,
            r.interval.0,
            r.interval.1,
            launch.early(),
            launch.late(),
            r.regressors,
            r.r_squared,
            launch.step * 1e12
        );
    }

    let _ = writeln!(
        text,
        "\n## 4. Stages\n\nThe tables give each stage as OpenSTA reports it (input slew in ns, load in pF) with the written sigmas and slopes there. \
         S is the slope of the path's remaining delay against the stage's output slew, and each stage adds its delay sigma plus its transition sigma times S. Sigmas are in ps.\n"
    );
    for figure in figures {
        let _ = writeln!(text, "### {} launch\n", edge(figure.launch.launch_rise));
        let _ = writeln!(text, "| stage | slew | load | delay sigma | transition sigma | s | g | S | share |\n|---|---|---|---|---|---|---|---|---|");
        for (k, (point, sigma)) in figure.stages.iter().zip(&figure.sigmas).enumerate() {
            let _ = writeln!(
                text,
                "| {} | {:.6} | {:.6} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} |",
                sigma.label,
                point.slew,
                point.load,
                sigma.delay_sigma * time_unit_ps,
                sigma.transition_sigma * time_unit_ps,
                sigma.delay_slope,
                sigma.transition_slope,
                figure.composed.sensitivities[k],
                figure.composed.contributions[k] * time_unit_ps
            );
        }
        let _ = writeln!(text);
    }
    let _ = writeln!(text, "## 5. Cost\n\nThe ngspice runs took {:.1} cpu-seconds (a deck from the cache counts none).", reference.cpu_seconds);
    text
}

// ---------------------------------------------------------------------------
// Placement
// ---------------------------------------------------------------------------

/// The placement table that tcl/aocv.tcl reads for the path written by
/// `verilog`, in um: the launch at the origin and every other instance at
/// (D/√2, D/√2), so each path's bounding box has the diagonal `distance`.
/// A latch launches the path itself, so u1 is the launch; its enable and
/// data ports start paths that end on u1 and time no cell, so they sit at
/// the origin beside it.
pub fn placement(reference: &PathReference, distance: f64) -> Result<String> {
    ensure!(distance.is_finite() && distance >= 0.0, "path {}: distance {distance} um is not a length", reference.name);
    let count = reference.stages.len();
    ensure!(count > 0, "path {} has no stages", reference.name);
    let corner = distance / std::f64::consts::SQRT_2;

    let mut sites = vec![(reference.launch.clone(), 0.0)];
    if reference.latch {
        sites.push(("d".to_string(), 0.0));
        sites.push(("u1".to_string(), 0.0));
    } else {
        sites.push(("u1".to_string(), corner));
    }
    sites.extend((2..=count).map(|k| (format!("u{k}"), corner)));
    sites.push(("uload".to_string(), corner));

    let width = sites.iter().map(|(name, _)| name.len()).max().unwrap_or(0);
    let mut text = format!("# path {} placed for a path distance of {distance} um, written by epav path\n", reference.name);
    for (name, at) in &sites {
        let _ = writeln!(text, "{name:<width$}  {at:>16.9}  {at:>16.9}");
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reference(latch: bool, count: usize) -> PathReference {
        let label = StageLabel { cell: "nokit_inv".into(), input: "A".into(), output: "Y".into(), timing_type: "combinational".into() };
        PathReference {
            name: "nokit".into(),
            slew: 0.05,
            latch,
            stages: vec![label; count],
            launches: Vec::new(),
            samples: 0,
            cpu_seconds: 0.0,
            verilog: String::new(),
            launch: if latch { "gate".into() } else { "a".into() },
            distance: None,
        }
    }

    fn sites(text: &str) -> Vec<(String, f64, f64)> {
        text.lines()
            .filter(|line| !line.starts_with('#'))
            .map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                assert_eq!(words.len(), 3, "{line}");
                (words[0].to_string(), words[1].parse().unwrap(), words[2].parse().unwrap())
            })
            .collect()
    }

    #[test]
    fn placement_diagonal_and_launch() {
        let port = (false, vec!["a", "u1", "u2", "u3", "uload"], vec!["a"]);
        let latch = (true, vec!["gate", "d", "u1", "u2", "u3", "uload"], vec!["gate", "d", "u1"]);
        for (latch, names, origin) in [port, latch] {
            let found = sites(&placement(&reference(latch, 3), 500.0).unwrap());
            assert_eq!(found.iter().map(|(name, _, _)| name.as_str()).collect::<Vec<_>>(), names);
            for (name, x, y) in &found {
                let wanted = if origin.contains(&name.as_str()) { 0.0 } else { 500.0 };
                assert!((x.hypot(*y) - wanted).abs() < 1e-6, "{name}: {x} {y}");
            }
        }
    }

    #[test]
    fn placement_at_zero_and_refusals() {
        let text = placement(&reference(false, 2), 0.0).unwrap();
        assert!(sites(&text).iter().all(|(_, x, y)| *x == 0.0 && *y == 0.0), "{text}");
        assert!(placement(&reference(false, 2), -1.0).is_err());
        assert!(placement(&reference(false, 2), f64::NAN).is_err());
        assert!(placement(&reference(false, 0), 100.0).is_err());
    }
}
