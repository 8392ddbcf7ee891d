// ---------------------------------------------------------------------------
// char/setup.rs : cell models and jobs of a run
// ---------------------------------------------------------------------------

use anyhow::Result;

use super::{constraint, Job};
use crate::bench::{cell_bench, Setup};
use crate::cell::{self, Cell};
use crate::deck::Bench;
use crate::kit;
use crate::spec::CellEntry;

/// The bench and cell model of one listed cell.
pub fn model(context: &Setup, entry: &CellEntry) -> Result<(Bench, Cell)> {
    let subckt = kit::read_subckt(&context.paths.netlist, &entry.name)?;
    let bench = cell_bench(context, &subckt)?;
    let (width, height) = kit::lef::read_size(&context.paths.lef, &entry.name)?;
    let cell = cell::model(entry, &subckt, &context.shipped, &bench, &context.runner, width * height)?;
    Ok((bench, cell))
}

/// The nominal (sample 0) job of one modelled cell.
pub fn nominal_job<'a>(context: &'a Setup, bench: &'a Bench, cell: &'a Cell, progress: &'a (dyn Fn(usize) + Sync)) -> Result<Job<'a>> {
    Ok(Job {
        bench,
        cell,
        shipped: &context.shipped,
        shipped_cell: context.shipped.cell(&cell.name)?,
        runner: &context.runner,
        bars: context.bars,
        seed: crate::deck::seed(context.spec.monte_carlo.table_seed, "nominal", "-", &cell.name, 0),
        progress,
    })
}

pub fn rules(context: &Setup) -> constraint::Rules {
    constraint::Rules { halvings: constraint::HALVINGS, hold_glitch_pct: context.spec.constraints.hold_glitch_pct }
}
