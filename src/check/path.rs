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

    // samples, both launches in one deck
    let seed = context.spec.monte_carlo.check_seed;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(inputs.jobs).build()?;
    let work: Vec<(usize, usize)> = (0..inputs.samples).map(|s| (0, s)).collect();
    let found = pool.install(|| {
        chain::every_sample(&work, |_, sample| {
            let runs: Vec<(bool, &Window)> = launches.iter().copied().zip(windows.iter().copied()).collect();
            let deck_seed = deck::seed(seed, STUDY, &path.name, "-", sample);
            let (measures, outcome) = bench_path::run(&path, &runs, &sample_models, sample, deck_seed, &print_text, &printed)?;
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

    let labels = path
        .stages
        .iter()
        .map(|s| {
            let arc = &s.job.cell.arcs[s.arc];
            StageLabel { cell: s.job.cell.name.clone(), input: arc.input.clone(), output: arc.output.clone(), timing_type: arc.timing_type.liberty().to_string() }
        })
        .collect();
    let (verilog, launch) = verilog(&path, &format!("path_{}", path.name))?;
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

/// OpenSTA's derated and POCV runs of the path and the composition from the
/// written library, each against the ngspice figures of its launch.
pub fn evaluate(reference: &PathReference, derated: &str, pocv: &str, library: &Shipped, limits: &Limits) -> Result<Vec<LaunchFigures>> {
    let ps = library.time_unit_ns * 1e3;
    let reports = compose::parse_reports(derated).context("OpenSTA's path reports")?;
    let arrivals = compose::parse_derated(derated).context("OpenSTA's derated arrivals")?;
    let variances = compose::parse_pocv(pocv).context("OpenSTA's POCV arrivals")?;
    let mut found = Vec::new();
    for launch in &reference.launches {
        let label = format!("path {} {} launch", reference.name, edge(launch.launch_rise));
        let report = reports.iter().find(|r| r.end_rise == launch.output_rise).ok_or_else(|| anyhow!("{label}: no OpenSTA report ends on the {} edge", edge(launch.output_rise)))?;
        let cells: Vec<&str> = report.stages.iter().map(|s| s.cell.as_str()).collect();
        let simulated: Vec<&str> = reference.stages.iter().map(|s| s.cell.as_str()).collect();
        ensure!(cells == simulated, "{label}: OpenSTA timed {cells:?}, not the simulated {simulated:?}");
        let first = &report.stages[0];
        let launched = if reference.latch { first.output_rise } else { first.input_rise };
        ensure!(launched == launch.launch_rise, "{label}: OpenSTA's path ending {} starts on the other edge", edge(launch.output_rise));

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
    let _ = writeln!(
        text,
        "Made by {run}. Path {} has {} stages: {}. The library's driver waveform at {} ns {launch}, and one copy of the last cell loads the last output. \
         ngspice ran {} samples under local mismatch on check seed {seed}, both launches in each deck, with every device's draws printed, and the path sigma is the check's regression on them. \
         OpenSTA timed the same path from the written library, once with every instance derated at depth {depth} by tcl/aocv.tcl and once under POCV.\n",
        reference.name,
        reference.stages.len(),
        cells.join(", "),
        reference.slew,
        reference.samples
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
