// ---------------------------------------------------------------------------
// main.rs : epav command line
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
use clap::{Parser, Subcommand};

use epav::flow;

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
    },
    /// Hold the step rule to fine-step runs at three points of every arc
    Steprule {
        #[arg(long, default_value = "cells/lpflow.toml")]
        cells: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
    },
    /// Check the pending list against the misses of the last run
    Pending {
        #[arg(long, default_value = "build/char/misses.txt")]
        misses: PathBuf,
        list: PathBuf,
    },
    /// Merge per-cell libraries into one
    Merge {
        #[arg(long)]
        output: PathBuf,
        inputs: Vec<PathBuf>,
    },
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
        Command::Char { cells, jobs } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
            let library = format!("epav__{}", context.shipped.name.trim_start_matches("sky130_fd_sc_hd__"));
            let summary = flow::characterise(&context, jobs)?;
            let misses = flow::write(&context, &summary, &library)?;
            let stats = context.runner.stats.lock().unwrap().clone();
            println!(
                "char: {} ngspice runs, {} cached, {} failed, {:.1} cpu-s in ngspice",
                stats.runs, stats.cached, stats.failed, stats.cpu_seconds
            );
            for miss in &misses {
                println!("miss: {}/{} {}", miss.cell, miss.arc, miss.reason);
            }
        }
        Command::Steprule { cells, jobs } => {
            let context = flow::setup(&cli.root, &cli.build, &cli.root.join(cells))?;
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
            if failed > 0 || checks.is_empty() {
                return Ok(ExitCode::FAILURE);
            }
        }
        Command::Pending { misses, list } => {
            let rows = epav::qa::parse_pending(&std::fs::read_to_string(&list)?)?;
            let misses = epav::qa::parse_misses(&std::fs::read_to_string(&misses)?)?;
            epav::qa::check_pending(&rows, &misses, "epav", "tt")?;
            println!("pending: {} rows, {} misses, all listed, no accuracy gate", rows.len(), misses.len());
        }
        Command::Merge { output, inputs } => {
            flow::merge(&inputs, &output)?;
        }
    }
    Ok(ExitCode::SUCCESS)
}
