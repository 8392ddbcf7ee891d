// ---------------------------------------------------------------------------
// main.rs : epav command line
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use epav::stats::numpy;
use epav::variation::dies;
use epav::{check, flow};

#[derive(Parser)]
#[command(name = "epav", about = "Liberty characteriser for the sky130 lpflow cells")]
struct Cli {
    /// Project root, holding spec/, decks/ and signoff/
    #[arg(long, default_value = ".")]
    root: PathBuf,
    /// Build folder
    #[arg(long, default_value = "build")]
    build: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the cell list and write one library per cell
    Char {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        /// Parallel ngspice runs
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Cells with POCV sigma tables: all, ci (the spec's [ci] cells) or none
        #[arg(long, default_value = "all")]
        monte_carlo: String,
    },
    /// Hold the step rule to fine-step runs at three points of every arc, and the
    /// Monte Carlo step to a finer reference step with the same seeds
    Steprule {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Cells whose Monte Carlo step is held: all, ci or none
        #[arg(long, default_value = "all")]
        monte_carlo: String,
    },
    /// Run the replicated 2x2 factorial of global and local variation at each
    /// arc's reference point, with the split's cross-checks on the study cell
    Factorial {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Cells of the factorial: all, ci or none
        #[arg(long, default_value = "all")]
        monte_carlo: String,
        /// Sigma TSVs written by char
        #[arg(long, default_value = "build/char/sigma")]
        sigma_dir: PathBuf,
        #[arg(long, default_value = "build/report/factorial.md")]
        report: PathBuf,
        /// A short copy, with the fits of the study cell alone
        #[arg(long)]
        short: Option<PathBuf>,
        /// An earlier factorial report, whose sigma_G and sigma_L are given beside this run's
        #[arg(long)]
        before: Option<PathBuf>,
    },
    /// Run each latch's written constraints again, at the figure and 30% short of it
    Confirm {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
    },
    /// Search each latch's written constraint tables between their grid points;
    /// a timing group that misses is taken out of its cell's library
    ConstraintCheck {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value = "build/report/constraint-check.md")]
        report: PathBuf,
        #[arg(long, default_value = "build/check/constraint-misses.txt")]
        misses: PathBuf,
        /// Points searched besides those taken from the kit's grid
        #[arg(long, default_value = "cells/between.toml")]
        points: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
    },
    /// Run the chains of depth of every Monte Carlo cell, fit them and write
    /// the depth derates into each cell's library
    Aocv {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Cells with depth derates: all, ci or none
        #[arg(long, default_value = "all")]
        monte_carlo: String,
        /// Folder of the written per-cell libraries
        #[arg(long, default_value = "build/lib/cells")]
        library_dir: PathBuf,
        #[arg(long, default_value = "build/report/aocv.md")]
        report: PathBuf,
        /// Cells whose derates missed the rules on depth
        #[arg(long, default_value = "build/aocv/misses.txt")]
        misses: PathBuf,
    },
    /// Check the pending list against the misses of the last run
    Pending {
        /// Miss lists, such as char's and the derates'
        #[arg(long, default_value = "build/char/misses.txt")]
        misses: Vec<PathBuf>,
        /// Folder of the corners' merged libraries, whose contents say which release parts are built
        #[arg(long, default_value = "build/lib")]
        library_dir: PathBuf,
        list: PathBuf,
    },
    /// Hold every shipped arc of the listed cells to the written library and the
    /// pending list, and write the findings into the proof report
    Coverage {
        #[arg(long)]
        library: PathBuf,
        #[arg(long, default_value = "build/report/proof.md")]
        report: PathBuf,
        /// The run that made the library, for the report
        #[arg(long)]
        run: String,
        list: PathBuf,
    },
    /// Gather the variation report: the factorial, the die study, the depth
    /// derates, the ring against the written library, error histograms and
    /// the derates by distance
    Report {
        /// The written library, merged
        #[arg(long)]
        library: PathBuf,
        #[arg(long, default_value = "build/report/factorial-short.md")]
        factorial: PathBuf,
        #[arg(long, default_value = "build/report/dies-short.md")]
        dies: PathBuf,
        #[arg(long, default_value = "build/report/aocv.md")]
        aocv: PathBuf,
        #[arg(long, default_value = "build/report/aocv-check.md")]
        aocv_check: PathBuf,
        #[arg(long, default_value = "build/report/check.md")]
        sigma_check: PathBuf,
        #[arg(long, default_value = "build/report/distance-check.md")]
        distance_check: PathBuf,
        #[arg(long, default_value = "build/ring/ring.tsv")]
        ring: PathBuf,
        #[arg(long, default_value = "build/report/variation.md")]
        output: PathBuf,
        /// A short copy without the factorial's fits and the die study's fits and plots
        #[arg(long)]
        short: Option<PathBuf>,
    },
    /// Device sigmas from printed mismatch draws of every geometry of the cell
    /// list, written as a table, or drawn afresh and held to a written table
    Draws {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        /// Draws a geometry
        #[arg(long)]
        count: usize,
        #[arg(long)]
        seed: u64,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Table to write
        #[arg(long, required_unless_present = "verify", conflicts_with = "verify")]
        output: Option<PathBuf>,
        /// Table to hold the fresh draws to
        #[arg(long)]
        verify: Option<PathBuf>,
    },
    /// Hold the written sigma tables to an independent Monte Carlo run at
    /// points that no table run uses
    Check {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        /// Folder of the written per-cell libraries
        #[arg(long, default_value = "build/lib/cells")]
        library_dir: PathBuf,
        /// Device sigmas from printed draws
        #[arg(long, default_value = "tests/cases/device_draws.toml")]
        draws: PathBuf,
        /// Folder of the sigma tables' per-point spreads and step figure
        #[arg(long, default_value = "build/char/sigma")]
        sigma_dir: PathBuf,
        #[arg(long, default_value = "build/report/check.md")]
        report: PathBuf,
        #[arg(long, default_value = "build/check/misses.txt")]
        misses: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Cells whose sigma tables are checked: all, ci or none
        #[arg(long, default_value = "all")]
        monte_carlo: String,
        /// Cell whose judged centres are run again on `--noise-seed`
        #[arg(long, requires = "noise_seed")]
        noise: Option<String>,
        /// Second table seed of the refinement noise, neither the table seed nor the check seed
        #[arg(long, requires = "noise")]
        noise_seed: Option<u64>,
    },
    /// Hold the written depth derates at depth 1 and the unseen depths to
    /// direct chain runs on the check seed
    AocvCheck {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value = "build/lib/cells")]
        library_dir: PathBuf,
        /// Device sigmas from printed draws
        #[arg(long, default_value = "tests/cases/device_draws.toml")]
        draws: PathBuf,
        #[arg(long, default_value = "build/report/aocv-check.md")]
        report: PathBuf,
        #[arg(long, default_value = "build/check/aocv-misses.txt")]
        misses: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Cells whose derates are checked: all, ci or none
        #[arg(long, default_value = "all")]
        monte_carlo: String,
        /// Hold depth 16 too, past the fitted depths
        #[arg(long)]
        beyond_fit: bool,
    },
    /// Hold the written derates by depth and distance at the specification's
    /// unseen points to far and reference dies on the check seed
    DistanceCheck {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value = "build/lib/cells")]
        library_dir: PathBuf,
        /// Folder of the process fit files that `epav aocv` writes
        #[arg(long, default_value = "build/aocv")]
        aocv_dir: PathBuf,
        /// Device sigmas from printed draws
        #[arg(long, default_value = "tests/cases/device_draws.toml")]
        draws: PathBuf,
        #[arg(long, default_value = "build/report/distance-check.md")]
        report: PathBuf,
        #[arg(long, default_value = "build/check/distance-misses.txt")]
        misses: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// all: every Monte Carlo cell at every unseen point; ci: the first of
        /// the spec's [ci] cells at its deepest unseen point
        #[arg(long, default_value = "all")]
        monte_carlo: String,
    },
    /// Time one path in ngspice Monte Carlo and in OpenSTA, derated by depth
    /// and under POCV, and hold the path sigma composed from the library
    Path {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value = "cells/paths.toml")]
        paths: PathBuf,
        /// The path's name in the path list
        #[arg(long)]
        name: String,
        /// The written library, merged
        #[arg(long, default_value = "build/lib/epav__tt_025C_1v80.lib")]
        library: PathBuf,
        /// Device sigmas from printed draws
        #[arg(long, default_value = "tests/cases/device_draws.toml")]
        draws: PathBuf,
        #[arg(long, default_value = "build/report/paths.md")]
        report: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Path distance in um, the diagonal of the placement's bounding box.
        /// Above 0, ngspice runs the path on pairs of dies this far apart
        #[arg(long, default_value_t = 0.0)]
        distance: f64,
        /// The specification's [timed_paths] distance_um, in place of --distance
        #[arg(long, conflicts_with = "distance")]
        far: bool,
    },
    /// Run the pooled-versus-die study of delay against chain depth on the die cell
    Dies {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        /// Dies to run: all (the study's) or ci (the first of them that CI runs)
        #[arg(long, default_value = "all")]
        dies: String,
        #[arg(long, default_value = "build/report/dies.md")]
        report: PathBuf,
        /// A short copy with the figures and fits alone
        #[arg(long)]
        short: Option<PathBuf>,
        /// The first die's delays and depths, for tests/numpy_ols.py
        #[arg(long)]
        rows: Option<PathBuf>,
    },
    /// Run the ring oscillator of the die cell at nominal and under local,
    /// global and both, and write every run's period
    Ring {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        #[arg(long, default_value = "build/ring/ring.tsv")]
        output: PathBuf,
    },
    /// Refit numpy's synthetic least-squares designs and hold every figure to
    /// the specification's relative error
    Numpy {
        /// Designs and fits written by tests/numpy_ols.py
        #[arg(long)]
        reference: PathBuf,
        #[arg(long, default_value = "spec/limits.toml")]
        spec: PathBuf,
    },
    /// Merge per-cell libraries into one
    Merge {
        #[arg(long)]
        output: PathBuf,
        inputs: Vec<PathBuf>,
    },
}

/// Each cell that missed a derate check loses its derates from its library.
fn drop_missed_derates(found: &std::collections::BTreeMap<String, String>, library_dir: &std::path::Path, command: &str) -> Result<()> {
    for (cell, reason) in found {
        println!("miss: {cell} derates: {reason}");
        let path = library_dir.join(format!("{cell}.lib"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let (text, had) = epav::liberty::drop_derates(&text, cell)?;
        if had {
            std::fs::write(&path, text)?;
            println!("{command}: derates of {cell} taken out of {}", path.display());
        }
    }
    Ok(())
}

/// Takes one missed arc (RELATED->PIN/TIMING_TYPE) out of its cell's written library.
fn drop_missed_arc(library_dir: &std::path::Path, cell: &str, arc: &str, command: &str) -> Result<()> {
    let parsed = arc.split_once("->").and_then(|(related, rest)| rest.split_once('/').map(|(pin, kind)| (related, pin, kind)));
    let Some((related, pin, kind)) = parsed else {
        anyhow::bail!("unparsed missed arc '{arc}' of {cell}");
    };
    let path = library_dir.join(format!("{cell}.lib"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    std::fs::write(&path, epav::liberty::drop_arc(&text, cell, related, pin, kind)?)?;
    println!("{command}: {related} -> {pin} ({kind}) taken out of {}", path.display());
    Ok(())
}

fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn main() -> ExitCode {
    match run() {
        Ok(code) => code,
        Err(error) => {
            eprintln!("epav: {error:#}");
            ExitCode::from(2)
        }
    }
}

fn run() -> Result<ExitCode> {
    let cli = Cli::parse();
    match cli.command {
        Command::Char { cells, jobs, monte_carlo } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let library = format!("epav__{}", context.shipped.name.trim_start_matches("sky130_fd_sc_hd__"));
            let chosen = flow::monte_carlo_cells(&context, &monte_carlo)?;
            let summary = flow::characterise(&context, jobs, &chosen)?;
            let misses = flow::write(&context, &summary, &library)?;
            let refined: Vec<(String, epav::sigma::Refinement)> = summary
                .outcomes
                .iter()
                .filter_map(|(name, outcome)| outcome.as_ref().ok().and_then(|o| o.refinement.clone()).map(|r| (name.clone(), r)))
                .collect();
            if !refined.is_empty() {
                let spec = &context.spec;
                let run = format!("`epav char --monte-carlo {monte_carlo}` at {}", epav::variation::report::describe(&cli.root));
                let text = epav::sigma::report::report(&refined, &run, spec.monte_carlo.raise_spread_ps, spec.sigma.refine_ps, spec.monte_carlo.raised_samples);
                std::fs::create_dir_all(cli.build.join("report"))?;
                std::fs::write(cli.build.join("report/sigma.md"), text)?;
            }
            let stats = context.runner.stats.lock().unwrap().clone();
            println!(
                "char: {} ngspice runs, {} cached, {} failed, {:.1} cpu-s in ngspice",
                stats.runs, stats.cached, stats.failed, stats.cpu_seconds
            );
            for miss in &misses {
                println!("miss: {}/{} {}", miss.cell, miss.arc, miss.reason);
            }
        }
        Command::Steprule { cells, jobs, monte_carlo } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let chosen = flow::monte_carlo_cells(&context, &monte_carlo)?;
            let checks = flow::step_rule(&context, jobs)?;
            let mut failed = 0;
            for check in &checks {
                let verdict = if check.passes() { "pass" } else { "FAIL" };
                if !check.passes() {
                    failed += 1;
                }
                println!(
                    "{verdict} {} {}: {:.4} ps at the rule's step, {:.4} ps at 0.1 ps",
                    check.label, check.what, check.rule * 1e12, check.fine * 1e12
                );
            }
            println!("steprule: {} of {} figures within 0.1 ps or 0.2%", checks.len() - failed, checks.len());

            // latch constraints, where the cell list has a latch
            let mut constraint_failed = 0;
            let latches = context.cells.iter().any(|e| e.kind.as_deref() == Some("latch"));
            let before = context.runner.stats.lock().unwrap().cpu_seconds;
            let constraints = if latches { flow::constraint_step_rule(&context, jobs)? } else { Vec::new() };
            let constraint_cpu = context.runner.stats.lock().unwrap().cpu_seconds - before;
            let figure = |found: &Result<epav::char::constraint::Found, String>| match found {
                Ok(found) => format!("{:.3} ps (bracket {:.3} ps)", found.value * 1e12, found.resolution * 1e12),
                Err(reason) => format!("no figure ({reason})"),
            };
            for check in &constraints {
                if !check.passes() {
                    constraint_failed += 1;
                }
                println!(
                    "{} {}: {:.3} ps written, {} at the table step",
                    if check.passes() { "pass" } else { "FAIL" },
                    check.label,
                    check.written * 1e12,
                    figure(&check.fine)
                );
            }
            if latches {
                println!(
                    "steprule: {} of {} written constraint figures within the last bracket of the table step's search, {constraint_cpu:.1} cpu-s in ngspice",
                    constraints.len() - constraint_failed,
                    constraints.len()
                );
            }

            // Monte Carlo step, against a tenth of the sigma gate
            let bar = context.spec.sigma.error_ps / 10.0;
            let figures = flow::sigma_step(&context, jobs, &chosen)?;
            let step_failed = figures.iter().filter(|f| !f.passes(bar)).count();
            let mut text = String::new();
            for figure in &figures {
                let line = figure.line(bar);
                println!("{line}");
                text += &format!("{line}\n");
            }
            if !chosen.is_empty() {
                let worst = epav::sigma::worst_step(&figures)?;
                let residual = figures.iter().map(|f| f.residual_ps).fold(f64::NAN, f64::max);
                println!(
                    "steprule: {} of {} sigma figures within {bar:.3} ps in both the change of sigma and the draw-explained difference, worst {:.4} ps ({}), largest residual {residual:.4} ps",
                    figures.len() - step_failed,
                    figures.len(),
                    worst.worst(),
                    worst.label
                );
                text = format!("worst_ps {:.4}\nworst {}\nbar_ps {bar}\nresidual_ps {residual:.4}\n{text}", worst.worst(), worst.label);
                std::fs::create_dir_all(cli.build.join("char/sigma"))?;
                std::fs::write(cli.build.join("char/sigma/step.txt"), text)?;
            }
            if failed > 0 || checks.is_empty() || constraint_failed > 0 || step_failed > 0 {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::Confirm { cells, jobs } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let found = flow::confirm(&context, jobs)?;
            let mut failed = 0;
            for case in &found {
                let verdict = |result: &Result<bool, String>| match result {
                    Ok(true) => "yes".to_string(),
                    Ok(false) => "no".to_string(),
                    Err(reason) => format!("no figure ({reason})"),
                };
                if !case.passes() {
                    failed += 1;
                }
                println!(
                    "{} {}: works at {:.4} ns {}, disturbed at {:.4} ns {}",
                    if case.passes() { "pass" } else { "FAIL" },
                    case.label,
                    case.figure,
                    verdict(&case.works),
                    case.short,
                    verdict(&case.disturbed)
                );
            }
            println!("confirm: {} of {} constraint tables work at their figure and fail 30% short", found.len() - failed, found.len());
            if failed > 0 {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::ConstraintCheck { cells, report, misses, points, jobs } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let bars = context.bars;
            let points = flow::constraint_between(&context, jobs, &cli.root.join(points))?;
            let found = check::between::misses(&points, &bars);
            let cpu_seconds = context.runner.stats.lock().unwrap().cpu_seconds;
            let run = check::between::Run {
                label: format!("`epav constraint-check` at {}", epav::variation::report::describe(&cli.root)),
                cpu_seconds,
            };
            let text = check::between::report(&run, &points, &bars, &found);
            let list: String = found.iter().map(|(name, reason)| format!("{name}\t{reason}\n")).collect();
            for (path, text) in [(&report, text), (&misses, list)] {
                if let Some(folder) = path.parent() {
                    std::fs::create_dir_all(folder)?;
                }
                std::fs::write(path, text)?;
            }
            for point in &points {
                let verdict = if point.passes(&bars) { "pass" } else { "MISS" };
                println!("{verdict} {} {} {}", point.cell, point.group, point.describe(&bars));
            }

            // a timing group that misses leaves the written library and stands on the pending list
            for name in found.keys() {
                let (cell, arc) = name.split_once('/').ok_or_else(|| anyhow::anyhow!("unparsed miss name '{name}'"))?;
                drop_missed_arc(&cli.build.join("lib/cells"), cell, arc, "constraint-check")?;
            }
            let passed = points.iter().filter(|p| p.passes(&bars)).count();
            println!(
                "constraint-check: {passed} of {} points within the bar, {} timing groups left out, {cpu_seconds:.1} cpu-s in ngspice; report in {}",
                points.len(),
                found.len(),
                report.display()
            );
            if points.iter().any(|p| p.direct.is_err()) {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::Aocv { cells, jobs, monte_carlo, library_dir, report, misses } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let chosen = flow::monte_carlo_cells(&context, &monte_carlo)?;
            let (found, missed) = flow::aocv(&context, jobs, &chosen, &library_dir)?;
            for cell in &found {
                for chain in &cell.chains {
                    println!("{}", epav::aocv::report::chain_line(cell, chain));
                }
                for derate in cell.derates.iter().filter(|d| epav::aocv::report::SHOWN_DEPTHS.contains(&d.depth)) {
                    println!("{}", epav::aocv::report::derate_line(cell, derate));
                }
                for chain in &cell.process {
                    println!("{}", epav::aocv::report::process_line(cell, chain));
                }
                for fit in &cell.process_fits {
                    println!("{}", epav::aocv::report::process_fit_line(cell, fit));
                }
                for derate in cell.distance_derates.iter().filter(|d| epav::aocv::report::SHOWN_DEPTHS.contains(&d.depth)) {
                    println!("{}", epav::aocv::report::distance_line(cell, derate));
                }
            }
            let mut list = String::new();
            for miss in &missed {
                println!("miss: {}/{} {}", miss.cell, miss.arc, miss.reason);
                list += &format!("{}/{}\t{}\n", miss.cell, miss.arc, miss.reason);
            }
            for path in [&misses, &report] {
                if let Some(folder) = path.parent() {
                    std::fs::create_dir_all(folder)?;
                }
            }
            std::fs::write(&misses, list)?;
            let spec = &context.spec;
            let run = format!("`epav aocv --monte-carlo {monte_carlo}` at {}", epav::variation::report::describe(&cli.root));
            let pairs: Vec<(String, String)> = missed.iter().map(|m| (m.cell.clone(), m.reason.clone())).collect();
            std::fs::write(&report, epav::aocv::report::render(&run, &found, &pairs, spec.monte_carlo.table_samples, spec.monte_carlo.raised_samples))?;
            let cpu: f64 = found.iter().map(|c| c.cpu_seconds).sum();
            println!("aocv: {} cells, {} derate misses, {cpu:.1} cpu-s in ngspice; report in {}", found.len(), missed.len(), report.display());
        }
        Command::DistanceCheck { cells, library_dir, aocv_dir, draws, report, misses, jobs, monte_carlo } => {
            let mut context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let spec = context.spec.clone();
            let mut points = spec.aocv.unseen_points.clone();
            if monte_carlo == "ci" {
                let first = spec.ci.cells.first().ok_or_else(|| anyhow::anyhow!("the spec's [ci] cells are empty"))?.clone();
                context.cells.retain(|entry| entry.name == first);
                let deepest = *points.iter().max_by_key(|(depth, _)| *depth).ok_or_else(|| anyhow::anyhow!("no unseen points"))?;
                points = vec![deepest];
            } else {
                let chosen = flow::monte_carlo_cells(&context, &monte_carlo)?;
                context.cells.retain(|entry| chosen.contains(&entry.name));
            }
            let table = check::draws::read_table(&draws)?;
            let (bar, samples, seed) = (spec.aocv.error, spec.aocv.check_samples, spec.monte_carlo.check_seed);
            let inputs = check::distance::Inputs { context: &context, library_dir: &library_dir, aocv_dir: &aocv_dir, draws: &table, samples, points, jobs };
            let checked = check::distance::run(&inputs)?;
            for figure in &checked.figures {
                println!("{}", figure.line(bar));
            }
            let found = check::distance::misses(&checked.figures, bar);
            let run = format!("`epav distance-check --monte-carlo {monte_carlo}` at {}", epav::variation::report::describe(&cli.root));
            let model = (spec.aocv.correlation_length_um, spec.aocv.distance_baseline);
            let text = check::distance::report(&run, &checked, bar, &found, samples, seed, model);
            let list: String = found.iter().map(|(cell, reason)| format!("{cell}/{}\t{reason}\n", epav::qa::DERATE_MISS)).collect();
            for (path, text) in [(&report, text), (&misses, list)] {
                if let Some(folder) = path.parent() {
                    std::fs::create_dir_all(folder)?;
                }
                std::fs::write(path, text)?;
            }

            drop_missed_derates(&found, &library_dir, "distance-check")?;
            let passed = checked.figures.iter().filter(|f| f.passes(bar)).count();
            let cpu: f64 = checked.cpu_seconds.iter().map(|(_, c)| c).sum();
            println!("distance-check: {passed} of {} points pass, {} cells missed, {cpu:.1} cpu-s in ngspice; report in {}", checked.figures.len(), found.len(), report.display());
            if !found.is_empty() || checked.figures.is_empty() {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::AocvCheck { cells, library_dir, draws, report, misses, jobs, monte_carlo, beyond_fit } => {
            let mut context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let chosen = flow::monte_carlo_cells(&context, &monte_carlo)?;
            context.cells.retain(|entry| chosen.contains(&entry.name));
            let table = check::draws::read_table(&draws)?;
            let spec = &context.spec;
            let (bar, samples, seed) = (spec.aocv.error, spec.aocv.check_samples, spec.monte_carlo.check_seed);
            let inputs = check::aocv::Inputs { context: &context, library_dir: &library_dir, draws: &table, samples, jobs, beyond_fit };
            let checked = check::aocv::run(&inputs)?;
            for figure in &checked.figures {
                println!("{}", figure.line(bar));
            }
            let found = check::aocv::misses(&checked.figures, bar);
            let run = format!("`epav aocv-check --monte-carlo {monte_carlo}` at {}", epav::variation::report::describe(&cli.root));
            let text = check::aocv::report(&run, &checked, bar, &found, samples, seed);
            let list: String = found.iter().map(|(cell, reason)| format!("{cell}/{}\t{reason}\n", epav::qa::DERATE_MISS)).collect();
            for (path, text) in [(&report, text), (&misses, list)] {
                if let Some(folder) = path.parent() {
                    std::fs::create_dir_all(folder)?;
                }
                std::fs::write(path, text)?;
            }

            drop_missed_derates(&found, &library_dir, "aocv-check")?;
            for (cell, cpu) in &checked.cpu_seconds {
                println!("aocv-check: {cell} {samples} samples a chain, {cpu:.1} cpu-s in ngspice");
            }
            let passed = checked.figures.iter().filter(|f| f.passes(bar)).count();
            println!("aocv-check: {passed} of {} figures within {bar}, {} cells missed; report in {}", checked.figures.len(), found.len(), report.display());
            if !found.is_empty() || checked.figures.is_empty() {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::Pending { misses, library_dir, list } => {
            let rows = epav::qa::parse_pending(&std::fs::read_to_string(&list)?)?;
            let mut found = Vec::new();
            for path in &misses {
                let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
                found.extend(epav::qa::parse_misses(&text).with_context(|| path.display().to_string())?);
            }
            let misses = found;
            let spec = epav::spec::read_spec(&cli.root.join("spec/limits.toml"))?;
            let built = epav::qa::built_parts(&spec, &library_dir)?;
            epav::qa::check_pending(&rows, &misses, "epav", &spec.corner().name, &built)?;
            println!(
                "pending: {} rows, {} misses, all listed, no accuracy gate; release parts built: {}",
                rows.len(),
                misses.len(),
                if built.is_empty() { "none".to_string() } else { built.iter().copied().collect::<Vec<_>>().join(", ") }
            );
        }
        Command::Report { library, factorial, dies, aocv, aocv_check, sigma_check, distance_check, ring, output, short } => {
            let spec = epav::spec::read_spec(&cli.root.join("spec/limits.toml"))?;
            let paths = epav::kit::Paths::from_spec(&spec)?;
            let kit = epav::kit::shipped::read(&paths.liberty)?;
            let read = |path: &PathBuf| std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()));
            let written_text = read(&library)?;
            let written = epav::kit::shipped::parse(&written_text).with_context(|| library.display().to_string())?;
            let runs = epav::aocv::ring::parse_tsv(&read(&ring)?).with_context(|| ring.display().to_string())?;
            let texts = [read(&factorial)?, read(&dies)?, read(&aocv)?, read(&aocv_check)?, read(&sigma_check)?, read(&distance_check)?];
            let inputs = epav::report::variation::Inputs {
                run: format!("`epav report` at {}", epav::variation::report::describe(&cli.root)),
                factorial: &texts[0],
                dies: &texts[1],
                aocv: &texts[2],
                aocv_check: &texts[3],
                sigma_check: &texts[4],
                distance_check: &texts[5],
                ring: &runs,
                kit: &kit,
                written: &written,
                written_text: &written_text,
                cells: spec.required(),
                unseen_depths: &spec.aocv.unseen_depths,
                median_limit_pct: spec.reference.median_error_pct,
                sigma_limit_ps: spec.sigma.error_ps,
                derate_limit: spec.aocv.error,
                derate_spec: &spec.aocv,
            };
            let folder = output.parent().map(PathBuf::from).unwrap_or_default();
            std::fs::create_dir_all(&folder)?;
            std::fs::write(&output, epav::report::variation::render(&inputs, &folder, false)?)?;
            if let Some(short) = &short {
                let short_folder = short.parent().map(PathBuf::from).unwrap_or_default();
                std::fs::write(short, epav::report::variation::render(&inputs, &short_folder, true)?)?;
            }

            let figures = epav::report::variation::ring_figures(&inputs)?;
            let stage = &figures.stage;
            println!("report: ring stage delay T/(2N) {:.3} ps, written tables {:.3} ps ({:+.1}%)", stage.ring, stage.table, stage.error_pct());
            let derate = &figures.derate;
            println!(
                "report: ring local 3 sigma/mean {:.4} ({:.4} to {:.4}) against derate_late({}) - 1 = {:.4}",
                derate.ring.ratio.1, derate.ring.ratio.0, derate.ring.ratio.2, derate.depth, derate.late - 1.0
            );
            for kind in epav::report::variation::kinds(&inputs)? {
                let found = kind.histogram()?;
                let bins = &found.bins;
                let counts: Vec<String> = bins.iter().map(|b| b.count.to_string()).collect();
                println!(
                    "report: {} figures of {}, {} below, {} bins from {:.4} to {:.4} ({}): {}, {} above",
                    kind.figures.len(),
                    kind.title,
                    found.below,
                    bins.len(),
                    bins[0].lower,
                    bins[bins.len() - 1].upper,
                    kind.unit,
                    counts.join(" "),
                    found.above
                );
            }
            let points = epav::report::variation::check_points(inputs.distance_check)?;
            let derates = epav::report::variation::distance_derates(inputs.written_text, spec.aocv.correlation_length_um)?;
            println!(
                "report: derates by distance for {} cells, by depth alone for {}; distance check {} of {} points pass",
                derates.rows.len() / epav::report::variation::DISTANCE_DEPTHS.len(),
                derates.by_depth_alone.len(),
                points.iter().filter(|p| p.passed).count(),
                points.len()
            );
            println!("report: {}", output.display());
        }
        Command::Coverage { library, report, run, list } => {
            let spec = epav::spec::read_spec(&cli.root.join("spec/limits.toml"))?;
            let paths = epav::kit::Paths::from_spec(&spec)?;
            let kit = epav::kit::shipped::read(&paths.liberty)?;
            let written = epav::kit::shipped::read(&library)?;
            let rows = epav::qa::parse_pending(&std::fs::read_to_string(&list)?)?;
            let (findings, mut faults) = epav::qa::coverage(&kit, &written, spec.required(), &rows, "epav", &spec.corner().name)?;

            // depth derates as written
            let derates = epav::liberty::read_derates(&std::fs::read_to_string(&library)?).with_context(|| library.display().to_string())?;
            for (cell, found) in &derates {
                match epav::qa::derate_rules(found) {
                    Ok(None) => println!("coverage: {cell} derates at {} depths hold the rules", found.depths.len()),
                    Ok(Some(reason)) => faults.push(format!("{cell}: {reason}, written where it should have been a miss")),
                    Err(error) => faults.push(format!("{cell}: {error:#}")),
                }
            }
            if let Some(folder) = report.parent() {
                std::fs::create_dir_all(folder)?;
            }
            let text = format!("# Epav proof report\n\n{}", epav::report::findings(&findings, &faults, &run, written.time_unit_ns));
            std::fs::write(&report, text)?;
            let written_count = findings.iter().filter(|f| f.standing == epav::qa::Standing::Written).count();
            println!(
                "coverage: {} shipped arcs, {written_count} written, {} listed, {} faults; findings in {}",
                findings.iter().filter(|f| f.standing != epav::qa::Standing::Extra).count(),
                findings.iter().filter(|f| matches!(f.standing, epav::qa::Standing::Listed(_) | epav::qa::Standing::CellListed)).count(),
                faults.len(),
                report.display()
            );
            for fault in &faults {
                println!("  {fault}");
            }
            if !faults.is_empty() {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::Draws { cells, count, seed, jobs, output, verify } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            if let Some(path) = verify {
                let table = check::draws::read_table(&path)?;
                if table.seed == seed {
                    anyhow::bail!("fresh draws need a seed other than the table's {}", table.seed);
                }
                let rows = check::draws::rows(&context, count, seed, jobs)?;
                let found = check::draws::verify(&table, &rows)?;
                let failed = found.iter().filter(|f| !f.holds()).count();
                for fresh in &found {
                    println!(
                        "{} {}: fresh {:.6e} +- {:.2e}, table {:.6e} +- {:.2e}, {:.2} standard errors apart",
                        if fresh.holds() { "pass" } else { "FAIL" },
                        fresh.key, fresh.fresh, fresh.fresh_error, fresh.table, fresh.table_error, fresh.errors
                    );
                }
                let cpu = context.runner.stats.lock().unwrap().cpu_seconds;
                println!(
                    "draws: {} of {} device sigmas from {count} fresh draws (seed {seed}) within {} standard errors of {} ({:.1} cpu-s)",
                    found.len() - failed, found.len(), check::draws::FRESH_ERRORS, path.display(), cpu
                );

                // the kit's expressions against the printed draws
                let kit = flow::kit_device_sigmas(&context)?;
                let pct = context.spec.sigma.device_sigma_pct;
                let routes = check::draws::compare_routes(&table, &kit, pct)?;
                for route in &routes {
                    println!(
                        "pass {}: kit expression {:.6e}, printed draws {:.6e}, {:.3}% apart",
                        route.key, route.other, route.table, route.difference_pct
                    );
                }
                let worst = routes.iter().map(|r| r.difference_pct).fold(f64::NAN, f64::max);
                println!("draws: {} device sigma routes agree within {pct}%, worst {worst:.3}%", routes.len());
                if failed > 0 {
                    return Ok(ExitCode::FAILURE);
                }
            } else if let Some(path) = output {
                let command = format!("epav {}", std::env::args().skip(1).collect::<Vec<_>>().join(" "));
                let commit = epav::spec::commit(&cli.root)?;
                let rows = check::draws::rows(&context, count, seed, jobs)?;
                let cpu_seconds = context.runner.stats.lock().unwrap().cpu_seconds;
                let table = check::draws::Table { command, commit, seed, count, cpu_seconds, device: rows };
                table.validate()?;
                if let Some(folder) = path.parent() {
                    std::fs::create_dir_all(folder)?;
                }
                std::fs::write(&path, table.text()?)?;
                for row in &table.device {
                    println!("{}: sigma {:.6e} +- {:.2e} ({:.3}%), mean {:.3e}, {} draws", row.key, row.sigma, row.standard_error, 100.0 * row.relative_error(), row.mean, row.count);
                }
                println!("draws: {} device sigmas written to {} ({cpu_seconds:.1} cpu-s in ngspice)", table.device.len(), path.display());
            }
        }
        Command::Check { cells, library_dir, draws, sigma_dir, report, misses, jobs, monte_carlo, noise, noise_seed } => {
            let mut context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let chosen = flow::monte_carlo_cells(&context, &monte_carlo)?;
            context.cells.retain(|entry| chosen.contains(&entry.name));
            if let Some(seed) = noise_seed {
                let spec = &context.spec;
                if seed == spec.monte_carlo.table_seed || seed == spec.monte_carlo.check_seed {
                    anyhow::bail!("the refinement noise seed {seed} is the table seed or the check seed");
                }
            }
            let table = check::draws::read_table(&draws)?;
            let samples = context.spec.monte_carlo.check_samples;
            let error_ps = context.spec.sigma.error_ps;
            let inputs = check::Inputs { context: &context, library_dir: &library_dir, sigma_dir: &sigma_dir, draws: &table, samples, jobs };
            let checked = check::run(&inputs)?;
            for figure in &checked.figures {
                println!("{}", figure.line(error_ps));
            }
            let budget = checked.worst.map(|k| (&checked.figures[k], &checked.budget));
            match budget {
                Some((figure, Ok(budget))) => {
                    println!("worst: {}", figure.line(error_ps));
                    for (part, value) in budget.rows(error_ps) {
                        println!("  {part}: {value}");
                    }
                }
                Some((_, Err(reason))) => println!("worst: no error budget: {reason}"),
                None => println!("worst: no figure was measured"),
            }
            let found = check::gate::misses(&checked.figures, &checked.planned_misses, error_ps);
            let run = check::gate::Run {
                cells: context.cells.iter().map(|c| c.name.clone()).collect(),
                samples,
                seed: context.spec.monte_carlo.check_seed,
                draws: format!("{} ({}, seed {}, {} draws a geometry)", draws.display(), table.commit, table.seed, table.count),
                library_dir: library_dir.display().to_string(),
                error_ps,
                figures: checked.figures.len(),
                tail: checked.tail,
                resamples: checked.resamples,
                cpu_seconds: checked.cpu_seconds.clone(),
            };
            let mut text = check::gate::report(&run, &checked.figures, budget, &found);
            if let (Some(cell), Some(seed)) = (&noise, noise_seed) {
                let spec = &context.spec;
                let (rows, cpu) = flow::refinement_noise(&context, jobs, cell, seed)?;
                let section = epav::sigma::noise::section(cell, [spec.monte_carlo.table_seed, seed], &rows, spec.sigma.refine_ps, cpu)?;
                println!("check: refinement noise of {cell}, {} centres, {cpu:.1} cpu-s in ngspice on seed {seed}", rows.len());
                text.push('\n');
                text.push_str(&section);
            }
            for (path, text) in [
                (&report, text),
                (&misses, found.iter().map(|(name, reason)| format!("{name}\t{reason}\n")).collect::<String>()),
            ] {
                if let Some(folder) = path.parent() {
                    std::fs::create_dir_all(folder)?;
                }
                std::fs::write(path, text)?;
            }
            for (name, reason) in &found {
                println!("miss: {name} {reason}");
            }

            // an arc that misses leaves the written library, and a cell that missed whole has none
            for name in found.keys().filter(|name| !name.ends_with(" *")) {
                let (cell, arc) = name.split_once(' ').ok_or_else(|| anyhow::anyhow!("unparsed miss name '{name}'"))?;
                drop_missed_arc(&library_dir, cell, arc, "check")?;
            }
            for (cell, cpu) in &checked.cpu_seconds {
                println!("check: {cell} {samples} samples, {cpu:.1} cpu-s in ngspice");
            }
            let passed = checked.figures.iter().filter(|f| f.verdict(error_ps) == check::gate::Verdict::Pass).count();
            println!(
                "check: {passed} of {} figures within {error_ps} ps, {} arcs missed; report in {}",
                checked.figures.len(),
                found.len(),
                report.display()
            );
            if !found.is_empty() || checked.figures.is_empty() || checked.budget.is_err() {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::Factorial { cells, jobs, monte_carlo, sigma_dir, report, short, before } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let chosen = flow::monte_carlo_cells(&context, &monte_carlo)?;
            // CI holds the study cell alone to the reference dies, a full run every cell
            let held: Vec<String> = match monte_carlo.as_str() {
                "ci" => vec![context.spec.study.die_cell.clone()],
                _ => chosen.clone(),
            };
            let earlier = before.as_deref().map(epav::variation::report::read_earlier_file).transpose()?;
            let (found, reference) = flow::factorial(&context, jobs, &chosen, &held, &sigma_dir)?;
            let run = epav::variation::report::Run {
                command: format!("epav factorial --monte-carlo {monte_carlo}"),
                commit: epav::variation::report::describe(&cli.root),
                replicates: context.spec.study.replicates,
                seed: context.spec.monte_carlo.table_seed,
            };
            for cell in &found {
                for figure in &cell.figures {
                    println!("{}", epav::variation::report::line(figure));
                }
                println!("factorial: {} {} figures, {:.1} cpu-s in ngspice", cell.cell, cell.figures.len(), cell.cpu_seconds);
            }
            for comparison in &reference.comparisons {
                println!(
                    "factorial: {} G+L- variance {:.4} ps² ({} replicates) against {:.4} ps² ({} reference dies), ratio {:.4} in {:.4} to {:.4}",
                    comparison.label,
                    comparison.factorial.0,
                    comparison.factorial.1,
                    comparison.reference.0,
                    comparison.reference.1,
                    comparison.ratio,
                    comparison.lower,
                    comparison.upper
                );
            }
            println!("factorial: {} reference dies, {:.1} cpu-s in ngspice", reference.dies, reference.cpu_seconds);
            let failures = epav::variation::report::failures(&found, &reference)?;
            let text = epav::variation::report::render(&run, &found, &reference, earlier.as_ref(), false)?;
            let mut written = vec![(report.clone(), text)];
            if let Some(path) = &short {
                written.push((path.clone(), epav::variation::report::render(&run, &found, &reference, earlier.as_ref(), true)?));
            }
            for (path, text) in written {
                if let Some(folder) = path.parent() {
                    std::fs::create_dir_all(folder)?;
                }
                std::fs::write(&path, text)?;
            }
            for failure in &failures {
                println!("factorial: FAIL {failure}");
            }
            println!("factorial: {} checks failed; report in {}", failures.len(), report.display());
            if !failures.is_empty() {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::Path { cells, paths, name, library, draws, report, jobs, distance, far } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let spec = &context.spec;
            let distance = if far { spec.timed_paths.distance_um } else { distance };
            anyhow::ensure!(distance.is_finite() && distance >= 0.0, "--distance {distance} is not a length in um");
            let listed = epav::spec::read_paths(&cli.root.join(paths), &context.cells, spec.timed_paths.stages)?;
            let entry = listed.iter().find(|p| p.name == name).ok_or_else(|| anyhow::anyhow!("no path named {name}"))?;
            let table = check::draws::read_table(&draws)?;
            let inputs = check::path::Inputs { context: &context, path: entry, draws: &table, samples: spec.timed_paths.samples, jobs };
            let found = if distance > 0.0 { check::path::run_distance(&inputs, distance)? } else { check::path::run(&inputs)? };
            for launch in &found.launches {
                let r = &launch.reference;
                println!(
                    "path {} {} launch: nominal {:.3} ps, mean {:.3} ps, sigma {:.4} ps (spread {:.4}), plain {:.4} ({:.4} to {:.4}), {} regressors, R² {:.4}, step {:.3} ps",
                    found.name,
                    if launch.launch_rise { "rising" } else { "falling" },
                    launch.nominal,
                    r.mean,
                    r.sigma,
                    r.spread,
                    r.plain,
                    r.interval.0,
                    r.interval.1,
                    r.regressors,
                    r.r_squared,
                    launch.step * 1e12
                );
            }
            let folder = cli.build.join("paths");
            std::fs::create_dir_all(&folder)?;
            let netlist = folder.join(format!("{}.v", found.name));
            std::fs::write(&netlist, &found.verilog)?;
            let stem = if distance == 0.0 { found.name.clone() } else { format!("{}-d{distance}", found.name) };
            let placement = folder.join(format!("{stem}.placement"));
            std::fs::write(&placement, check::path::placement(&found, distance)?)?;
            // POCV carries no distance, so a far path is timed derated alone
            let modes: &[&str] = if distance > 0.0 { &["derated"] } else { &["derated", "pocv"] };
            let mut logs = Vec::new();
            for mode in modes {
                let text = flow::sta_path(&cli.root, &library, &netlist, &placement, &found, mode, spec.timed_paths.depth)?;
                std::fs::write(folder.join(format!("{stem}-{mode}.log")), &text)?;
                logs.push(text);
            }
            let written = epav::kit::shipped::read(&library)?;
            let limits = check::path::Limits { error_pct: spec.timed_paths.error_pct, sigma_error_pct: spec.timed_paths.sigma_error_pct };
            let figures = if distance > 0.0 {
                check::path::evaluate_distance(&found, &logs[0], &written, &limits)?
            } else {
                check::path::evaluate(&found, &logs[0], &logs[1], &written, &limits)?
            };
            for figure in &figures {
                for gate in figure.gates.iter().chain(&figure.beside) {
                    let error = gate.error().map_or("-".to_string(), |e| format!("{e:+.2}%"));
                    println!(
                        "path {} {} launch: {} {:.3} against {:.3} ps, {error}, {}",
                        found.name,
                        if figure.launch.launch_rise { "rising" } else { "falling" },
                        gate.name,
                        gate.model,
                        gate.reference,
                        gate.verdict()
                    );
                }
            }
            let run = format!("`epav path --name {name}` at {}", epav::variation::report::describe(&cli.root));
            if let Some(parent) = report.parent() {
                std::fs::create_dir_all(parent)?;
            }
            std::fs::write(&report, check::path::report(&run, &found, &figures, spec.timed_paths.depth, spec.monte_carlo.check_seed, written.time_unit_ns * 1e3))?;
            println!("path {}: {:.1} cpu-s in ngspice; report in {}", found.name, found.cpu_seconds, report.display());
            let missed = check::path::misses(&figures, &found.name);
            if !missed.is_empty() {
                for line in &missed {
                    eprintln!("{line}");
                }
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::Ring { cells, jobs, output } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let study = flow::ring(&context, jobs)?;
            if let Some(folder) = output.parent() {
                std::fs::create_dir_all(folder)?;
            }
            std::fs::write(&output, epav::aocv::ring::tsv(&study))?;
            let ps = |v: f64| v * 1e12;
            let nominal = &study.nominal;
            println!(
                "ring: {} stages of {}, nominal period {:.3} ps, stage delays {:.3} ps rising and {:.3} ps falling, step {:.3} ps to {:.1} ps",
                study.stages,
                study.cell,
                ps(nominal.period),
                ps(nominal.rise_delay),
                ps(nominal.fall_delay),
                ps(study.window.step),
                ps(study.window.stop)
            );
            for condition in epav::aocv::ring::Condition::ALL {
                let periods: Vec<f64> = study.samples.iter().filter(|s| s.condition == condition).map(|s| ps(s.measure.period)).collect();
                let found = epav::aocv::ring::summary(condition, &periods)?;
                println!(
                    "ring {:<6} {} samples: period {:.3} ps, sigma {:.3} ps ({:.3} to {:.3}), 3 sigma/mean {:.4} ({:.4} to {:.4})",
                    condition.name(),
                    periods.len(),
                    found.spread.mean,
                    found.spread.sigma,
                    found.spread.sigma_lower,
                    found.spread.sigma_upper,
                    found.ratio.1,
                    found.ratio.0,
                    found.ratio.2
                );
            }
            println!("ring: {:.1} cpu-s in ngspice; runs in {}", study.cpu_seconds, output.display());
        }
        Command::Dies { cells, jobs, dies, report, short, rows } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let count = match dies.as_str() {
                "all" => context.spec.study.dies,
                "ci" => context.spec.ci.dies,
                other => anyhow::bail!("--dies takes all or ci, not '{other}'"),
            };
            let study = flow::dies(&context, jobs, count)?;
            let folder = report.parent().map(PathBuf::from).unwrap_or_default();
            let plots = dies::plots(&study, &folder.join("dies"))?;
            let run = format!("`epav dies --dies {dies}` at {}", epav::variation::report::describe(&cli.root));
            std::fs::create_dir_all(&folder)?;
            std::fs::write(&report, dies::render(&study, &run, &plots, &folder, false)?)?;
            if let Some(short) = short {
                std::fs::write(&short, dies::render(&study, &run, &plots, &folder, true)?)?;
            }
            if let Some(rows) = rows {
                if let Some(parent) = rows.parent() {
                    std::fs::create_dir_all(parent)?;
                }
                std::fs::write(&rows, dies::numpy_rows(&study, 1)?)?;
            }
            let analysis = &study.analysis;
            println!(
                "dies: {} dies of {} samples at depths {:?}, {:.1} cpu-s in ngspice",
                study.dies.len(),
                study.plan.samples,
                study.plan.depths,
                study.cpu_seconds
            );
            println!(
                "dies: pooled interval holds {} of {} die slope intervals (the study: {} of {}); {} die intervals hold the pooled slope",
                analysis.contained,
                analysis.dies.len(),
                dies::STUDY_COUNT.0,
                dies::STUDY_COUNT.1,
                analysis.covering
            );
            println!(
                "dies: die x depth F {:.3} on {} and {} df, Prob>F {:.3e}; between-die slope variance {:.3e} ps² ({:.3e} to {:.3e})",
                analysis.interaction.f,
                analysis.interaction.numerator,
                analysis.interaction.denominator,
                analysis.interaction.p_value,
                analysis.variance.estimate,
                analysis.variance.lower,
                analysis.variance.upper
            );
        }
        Command::Numpy { reference, spec } => {
            let bound = epav::spec::read_spec(&cli.root.join(spec))?.regression.relative_error;
            let text = std::fs::read_to_string(&reference).with_context(|| format!("reading {}", reference.display()))?;
            let parsed = numpy::parse(&text).with_context(|| format!("parsing {}", reference.display()))?;
            let agreements = parsed.designs.iter().map(numpy::agreement).collect::<Result<Vec<_>>>()?;
            println!("numpy: reference {}", parsed.source);
            for agreement in &agreements {
                println!("{}", agreement.line(bound));
            }
            let worst = numpy::worst(&agreements, bound)?;
            println!(
                "numpy: {} designs within {bound:e} of numpy and {} standard errors of their known coefficients, worst {:.3e} ({} {})",
                agreements.len(),
                numpy::KNOWN_SPREADS,
                worst.worst,
                worst.design,
                worst.figure
            );
        }
        Command::Merge { output, inputs } => {
            flow::merge(&inputs, &output)?;
        }
    }
    Ok(ExitCode::SUCCESS)
}
