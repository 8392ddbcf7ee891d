// ---------------------------------------------------------------------------
// char/mod.rs : nominal NLDM tables and pin capacitance
// ---------------------------------------------------------------------------

pub mod constraint;
pub mod refinement;
pub mod setup;

pub use setup::{model, nominal_job, rules};

use std::collections::BTreeMap;

use crate::cell::{Arc, Cell};

// ---------------------------------------------------------------------------
// Types
// ---------------------------------------------------------------------------

/// One NLDM table, index_1 input transition (ns), index_2 load (pF), values in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ArcTables {
    pub arc: Arc,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// POCV sigma of a Monte Carlo cell, each table on its own grid.
    pub sigma: Option<SigmaTables>,
}

/// Local-variation sigma of delay and transition, in library time units.
#[derive(Clone, Debug, PartialEq)]
pub struct SigmaTables {
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// Input pin capacitance in pF, charge over swing.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinCap {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellResult {
    pub cell: Cell,
    pub arcs: Vec<ArcTables>,
    pub caps: BTreeMap<String, PinCap>,
    pub constraints: Vec<constraint::ConstraintTables>,
}

use std::collections::BTreeSet;

use anyhow::{anyhow, bail, Context, Result};

use crate::bench::{self, frame, rail, ramp, ramp_length, Block, Deck, Frame, Pwl, Window, EDGE_START};
use crate::cell::{Sense, TimingType};
use crate::deck::{seconds, Bench};
use crate::kit::shipped::{Shipped, ShippedCell, ShippedTable, Thresholds};
use crate::spice::{Outcome, Runner};

// ---------------------------------------------------------------------------
// Step rule and run windows
// ---------------------------------------------------------------------------

/// Largest step as a share of the smaller of the input and output 20-80% times.
pub const STEP_FRACTION: f64 = 0.02;
/// Pilot step as a share of the input 20-80% time, and its bounds.
pub const PILOT_FRACTION: f64 = 0.1;
pub const PILOT_STEP_MIN: f64 = 1e-12;
pub const PILOT_STEP_MAX: f64 = 10e-12;
/// Time the pilot waits after the input ramp.
pub const PILOT_WINDOW: f64 = 6e-9;
/// Refinement rounds of the between-point check.
pub const REFINE_ROUNDS: usize = 3;

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

/// One transient: one output edge of one arc, side state, slew and load.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub arc: usize,
    pub side: usize,
    pub output_rise: bool,
    pub input_rise: bool,
    /// ns and pF, as in the library.
    pub slew: f64,
    pub load: f64,
}

impl Point {
    pub fn key(&self) -> String {
        format!(
            "{}:{}:{}:{:.9e}:{:.9e}",
            self.arc, self.side, if self.output_rise { "r" } else { "f" }, self.slew, self.load
        )
    }
}

/// Results of one transient, in seconds and farads.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measure {
    pub delay: f64,
    pub transition: f64,
    pub start: f64,
}

/// Input edge that gives this output edge.
pub fn input_edge(cell: &Cell, arc: &Arc, output_rise: bool) -> Result<bool> {
    match (arc.timing_type, arc.sense) {
        (TimingType::RisingEdge, _) => Ok(true),
        (TimingType::Combinational, Sense::Positive) => Ok(output_rise),
        (TimingType::Combinational, Sense::Negative) => Ok(!output_rise),
        (TimingType::Combinational, Sense::Non) => {
            bail!("{}: non-unate combinational arc {} -> {} is not supported", cell.name, arc.input, arc.output)
        }
    }
}

/// Side states of an arc that can give this output edge. On the latch's enable
/// arc the data level is the new output.
pub fn sides_for_edge(cell: &Cell, arc: &Arc, output_rise: bool) -> Result<Vec<usize>> {
    match arc.timing_type {
        TimingType::Combinational => Ok((0..arc.side_states.len()).collect()),
        TimingType::RisingEdge => {
            let latch = cell.latch.as_ref().ok_or_else(|| anyhow!("{}: edge arc without a latch", cell.name))?;
            Ok((0..arc.side_states.len())
                .filter(|&s| arc.side_states[s].get(&latch.data).copied() == Some(output_rise))
                .collect())
        }
    }
}

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------

/// Every input's waveform for one point, and the time its measured edge starts.
pub fn stimulus(
    cell: &Cell,
    shipped: &Shipped,
    vdd: f64,
    point: &Point,
    fastest: f64,
) -> Result<(BTreeMap<String, Pwl>, f64)> {
    let arc = &cell.arcs[point.arc];
    let side = &arc.side_states[point.side];
    let mut levels = BTreeMap::new();
    for pin in cell.pins.iter().filter(|p| p.direction == crate::cell::Direction::Input) {
        if pin.name == arc.input {
            continue;
        }
        let high = *side.get(&pin.name).ok_or_else(|| anyhow!("{}: no side level for {}", cell.name, pin.name))?;
        levels.insert(pin.name.clone(), high);
    }
    let mut waves = bench::side_levels(&levels, vdd);

    let edge = match arc.timing_type {
        TimingType::Combinational => {
            waves.insert(arc.input.clone(), bench::input_edge(shipped, vdd, point.slew, point.input_rise));
            EDGE_START
        }
        TimingType::RisingEdge => {
            let latch = cell.latch.as_ref().ok_or_else(|| anyhow!("{}: edge arc without a latch", cell.name))?;
            let (enable, data, edge) = bench::latch_write(shipped, vdd, fastest, point.slew, point.output_rise);
            waves.insert(latch.enable.clone(), enable);
            waves.insert(latch.data.clone(), data);
            edge
        }
    };
    Ok((waves, edge))
}

// ---------------------------------------------------------------------------
// Arc deck
// ---------------------------------------------------------------------------

pub fn arc_deck(bench: &Bench, cell: &Cell, shipped: &Shipped, points: &[Point], windows: &[Window], settings: &Frame) -> Result<Deck> {
    let fastest = *shipped.waveform.index_1.first().ok_or_else(|| anyhow!("empty driver waveform"))?;
    let thresholds = &shipped.thresholds;
    let vdd = bench.vdd;
    let mut blocks = Vec::new();
    let mut edges = Vec::new();
    for (index, (point, window)) in points.iter().zip(windows).enumerate() {
        let arc = &cell.arcs[point.arc];
        let (waves, edge) = stimulus(cell, shipped, vdd, point, fastest)?;
        let name = format!("p{index}");
        let input_level = if point.input_rise { thresholds.input_rise } else { thresholds.input_fall } * vdd;
        let output_level = if point.output_rise { thresholds.output_rise } else { thresholds.output_fall } * vdd;
        let (from, to) = if point.output_rise {
            (thresholds.slew_lower_rise * vdd, thresholds.slew_upper_rise * vdd)
        } else {
            (thresholds.slew_upper_fall * vdd, thresholds.slew_lower_fall * vdd)
        };
        let edge_word = |rise: bool| if rise { "rise" } else { "fall" }.to_string();
        let fields = BTreeMap::from([
            ("point", name.clone()),
            ("label", format!("{} -> {} {}", arc.input, arc.output, point.key())),
            ("step", seconds(window.step)),
            ("stop", seconds(window.aligned_stop())),
            ("input", arc.input.clone()),
            ("output", arc.output.clone()),
            ("input_level", format!("{input_level}")),
            ("output_level", format!("{output_level}")),
            ("input_edge", edge_word(point.input_rise)),
            ("output_edge", edge_word(point.output_rise)),
            ("edge", seconds(edge)),
            ("slew_from", format!("{from}")),
            ("slew_to", format!("{to}")),
        ]);
        let names = ["d", "s", "v"].iter().map(|suffix| format!("{name}{suffix}")).collect();
        blocks.push(Block { waves, load: point.load, template: "point.sp", fields, names });
        edges.push(edge);
    }
    let mut deck = frame(bench, &crate::cell::dut(cell), shipped, &blocks, settings)?;
    deck.edges = edges;
    Ok(deck)
}

/// Measures of every point, or the reason a point has none.
pub fn read_points(outcome: &Outcome, count: usize) -> Vec<Result<Measure>> {
    (0..count)
        .map(|index| {
            let get = |suffix: &str| outcome.get(&format!("p{index}{suffix}"));
            Ok(Measure { delay: get("d")?, transition: get("s")?, start: get("v")? })
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Measurement checks
// ---------------------------------------------------------------------------

/// The output must sit within 10% of the rail it leaves before the edge.
pub fn check_start(measure: &Measure, output_rise: bool, vdd: f64) -> Result<()> {
    let from_rail = if output_rise { measure.start } else { vdd - measure.start };
    if from_rail.is_nan() || from_rail > 0.1 * vdd {
        bail!("output at {:.3} V before the edge, not within 10% of its starting rail", measure.start);
    }
    Ok(())
}

/// Limits of a measured point: a positive transition shorter than the run, and
/// a delay that starts after the input edge begins and ends inside the run.
pub fn check_limits(measure: &Measure, edge: f64, window: &Window) -> Result<()> {
    let span = window.stop - edge;
    if !(measure.transition > 0.0 && measure.transition < span) {
        bail!("transition {:.4e} s outside (0, {span:.4e}) s", measure.transition);
    }
    if !(measure.delay > -span && measure.delay < span) {
        bail!("delay {:.4e} s outside (-{span:.4e}, {span:.4e}) s", measure.delay);
    }
    Ok(())
}

/// Window of the measured run from the pilot: step from the smaller 20-80% time,
/// stop after the output has surely crossed its last threshold.
pub fn window_from_pilot(input_2080: f64, ramp: f64, edge: f64, pilot: &Measure) -> Window {
    let output_2080 = pilot.transition.abs();
    let step = STEP_FRACTION * input_2080.min(output_2080);
    let stop = edge + ramp + 2.0 * pilot.delay.max(0.0) + 2.0 * output_2080 + 20e-12;
    Window { step, stop }
}

pub fn pilot_window(input_2080: f64, ramp: f64, edge: f64) -> Window {
    let step = (PILOT_FRACTION * input_2080).clamp(PILOT_STEP_MIN, PILOT_STEP_MAX);
    Window { step, stop: edge + ramp + PILOT_WINDOW }
}

/// Library values of one measure: delay and transition in library time units.
pub fn library_values(measure: &Measure, thresholds: &Thresholds, time_unit_ns: f64) -> (f64, f64) {
    let scale = 1e9 / time_unit_ns;
    (measure.delay * scale, measure.transition / thresholds.slew_derate * scale)
}

// ---------------------------------------------------------------------------
// Interpolation
// ---------------------------------------------------------------------------

/// The side state with the largest delay, with its own transition.
pub fn slowest(values: &[(f64, f64)]) -> Option<(f64, f64)> {
    let mut best: Option<(f64, f64)> = None;
    for &(delay, transition) in values {
        if best.is_none_or(|(d, _)| delay > d) {
            best = Some((delay, transition));
        }
    }
    best
}

/// Bilinear interpolation as timing tools do, with linear extrapolation past the ends.
pub fn interpolate(table: &Table, x: f64, y: f64) -> Result<f64> {
    let (i, tx) = segment(&table.index_1, x)?;
    let (j, ty) = segment(&table.index_2, y)?;
    let v = &table.values;
    if v.len() != table.index_1.len() || v.iter().any(|row| row.len() != table.index_2.len()) {
        bail!("table values do not match its indices");
    }
    if table.index_2.len() == 1 {
        return Ok(v[i][0] * (1.0 - tx) + v[i + 1][0] * tx);
    }
    Ok(v[i][j] * (1.0 - tx) * (1.0 - ty) + v[i + 1][j] * tx * (1.0 - ty) + v[i][j + 1] * (1.0 - tx) * ty
        + v[i + 1][j + 1] * tx * ty)
}

/// A table's value at one point: bilinear, or linear for one axis.
pub fn table_value(table: &ShippedTable, x: f64, y: Option<f64>) -> Result<f64> {
    let values = if table.index_2.is_empty() {
        table.values.first().map(|row| row.iter().map(|&v| vec![v]).collect()).unwrap_or_default()
    } else {
        table.values.clone()
    };
    let index_2 = if table.index_2.is_empty() { vec![0.0] } else { table.index_2.clone() };
    let lookup = Table { index_1: table.index_1.clone(), index_2, values };
    interpolate(&lookup, x, y.unwrap_or(0.0))
}

fn segment(index: &[f64], x: f64) -> Result<(usize, f64)> {
    if index.len() < 2 {
        if index.len() == 1 {
            return Ok((0, 0.0));
        }
        bail!("empty index");
    }
    if index.windows(2).any(|w| w[1] <= w[0]) {
        bail!("index not increasing");
    }
    let mut i = 0;
    while i + 2 < index.len() && x > index[i + 1] {
        i += 1;
    }
    Ok((i, (x - index[i]) / (index[i + 1] - index[i])))
}

/// Error of a model value against a simulated one, as a share of the bar
/// max(pct of the simulated value, absolute). Above 1 misses the bar.
pub fn error_ratio(model: f64, simulated: f64, pct: f64, absolute: f64) -> f64 {
    let bar = (pct / 100.0 * simulated.abs()).max(absolute);
    (model - simulated).abs() / bar
}

// ---------------------------------------------------------------------------
// Characterisation of one cell
// ---------------------------------------------------------------------------

/// An arc left out of the library, with its reason and measured error.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub arc: String,
    pub reason: String,
}

pub use crate::spec::Bars;

pub struct Job<'a> {
    pub bench: &'a Bench,
    pub cell: &'a Cell,
    pub shipped: &'a Shipped,
    pub shipped_cell: &'a ShippedCell,
    pub runner: &'a Runner,
    pub bars: Bars,
    pub seed: u64,
    pub progress: &'a (dyn Fn(usize) + Sync),
}

/// Grid of one arc: the kit's indices, grown where the between-point check needs.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

fn midpoint(a: f64, b: f64) -> f64 {
    0.5 * (a + b)
}

fn grid_key(slew: f64, load: f64) -> String {
    format!("{slew:.9e}:{load:.9e}")
}

/// Pilot results of one arc, side state and edge on the kit grid.
struct PilotTable {
    grid: Grid,
    values: BTreeMap<String, Result<Measure, String>>,
}

struct Store {
    measures: BTreeMap<String, Result<Measure, String>>,
    pilots: BTreeMap<(usize, usize, bool), PilotTable>,
}

impl Store {
    /// Pilot delay and transition at a point inside the kit grid, bilinear between
    /// the pilot points around it.
    fn pilot_estimate(&self, point: &Point) -> Result<Measure> {
        let table = self
            .pilots
            .get(&(point.arc, point.side, point.output_rise))
            .ok_or_else(|| anyhow!("no pilot for {}", point.key()))?;
        let grid = &table.grid;
        let (i, tx) = segment(&grid.slews, point.slew)?;
        let (j, ty) = segment(&grid.loads, point.load)?;
        if !(-1e-9..=1.0 + 1e-9).contains(&tx) || !(-1e-9..=1.0 + 1e-9).contains(&ty) {
            bail!("{} lies outside the kit grid", point.key());
        }
        let corner = |di: usize, dj: usize| -> Result<Measure> {
            match table.values.get(&grid_key(grid.slews[i + di], grid.loads[j + dj])) {
                Some(Ok(m)) => Ok(*m),
                Some(Err(reason)) => bail!("{reason}"),
                None => bail!("pilot point missing"),
            }
        };
        let (c00, c10, c01, c11) = (corner(0, 0)?, corner(1, 0)?, corner(0, 1)?, corner(1, 1)?);
        let blend = |f: fn(&Measure) -> f64| {
            f(&c00) * (1.0 - tx) * (1.0 - ty) + f(&c10) * tx * (1.0 - ty) + f(&c01) * (1.0 - tx) * ty + f(&c11) * tx * ty
        };
        Ok(Measure { delay: blend(|m| m.delay), transition: blend(|m| m.transition), start: c00.start })
    }
}

impl<'a> Job<'a> {
    pub fn points_for(&self, arc_index: usize, slews: &[f64], loads: &[f64]) -> Result<Vec<Point>> {
        let arc = &self.cell.arcs[arc_index];
        let mut points = Vec::new();
        for output_rise in [true, false] {
            let input_rise = input_edge(self.cell, arc, output_rise)?;
            for side in sides_for_edge(self.cell, arc, output_rise)? {
                for &slew in slews {
                    for &load in loads {
                        points.push(Point { arc: arc_index, side, output_rise, input_rise, slew, load });
                    }
                }
            }
        }
        Ok(points)
    }

    pub fn input_2080(&self, slew_ns: f64) -> f64 {
        slew_ns * self.shipped.time_unit_ns * 1e-9
    }

    /// Runs the measured deck for points not yet in the store. Each point's step
    /// and stop come from the pilot run on the kit grid, interpolated between
    /// its points.
    fn simulate(&self, store: &mut Store, wanted: &[Point], round: usize) -> Result<()> {
        let mut fresh: Vec<Point> = Vec::new();
        let mut keys = BTreeSet::new();
        for point in wanted {
            let key = point.key();
            if !store.measures.contains_key(&key) && keys.insert(key) {
                fresh.push(point.clone());
            }
        }
        if fresh.is_empty() {
            return Ok(());
        }

        let mut measured = Vec::new();
        let mut windows = Vec::new();
        let mut edges = Vec::new();
        for point in &fresh {
            let edge = stimulus(self.cell, self.shipped, self.bench.vdd, point, self.fastest()?)?.1;
            match store.pilot_estimate(point) {
                Ok(pilot) => {
                    measured.push(point.clone());
                    edges.push(edge);
                    windows.push(window_from_pilot(self.input_2080(point.slew), ramp_length(self.shipped, point.slew), edge, &pilot));
                }
                Err(error) => {
                    store.measures.insert(point.key(), Err(format!("pilot: {error:#}")));
                }
            }
        }
        (self.progress)(fresh.len() - measured.len());
        if measured.is_empty() {
            return Ok(());
        }
        let mut deck = arc_deck(self.bench, self.cell, self.shipped, &measured, &windows, &Frame::nominal(self.bench, self.seed)?)?;
        deck.text = deck.text.replacen("sample 0", &format!("sample 0 round {round}"), 1);
        let outcome = self
            .runner
            .run(&deck.text, &self.bench.files, &deck.names)
            .with_context(|| format!("{} round {round}", self.cell.name))?;
        for (((point, result), window), edge) in measured.iter().zip(read_points(&outcome, measured.len())).zip(&windows).zip(&edges) {
            let checked = result.and_then(|m| {
                check_start(&m, point.output_rise, self.bench.vdd)?;
                check_limits(&m, *edge, window)?;
                Ok(m)
            });
            store.measures.insert(point.key(), checked.map_err(|e| format!("{e:#}")));
        }
        (self.progress)(measured.len());
        Ok(())
    }

    /// Pilot run over the kit grid of every arc, with a coarse step and a long stop.
    fn pilot(&self, store: &mut Store, grids: &[Grid]) -> Result<()> {
        let mut points = Vec::new();
        for (a, grid) in grids.iter().enumerate() {
            points.extend(self.points_for(a, &grid.slews, &grid.loads)?);
        }
        let mut windows = Vec::new();
        for point in &points {
            let edge = stimulus(self.cell, self.shipped, self.bench.vdd, point, self.fastest()?)?.1;
            windows.push(pilot_window(self.input_2080(point.slew), ramp_length(self.shipped, point.slew), edge));
        }
        let mut deck = arc_deck(self.bench, self.cell, self.shipped, &points, &windows, &Frame::nominal(self.bench, self.seed)?)?;
        deck.text = deck.text.replacen("sample 0", "sample 0 pilot", 1);
        let outcome = self.runner.run(&deck.text, &self.bench.files, &deck.names).with_context(|| format!("{} pilot", self.cell.name))?;
        for (point, result) in points.iter().zip(read_points(&outcome, points.len())) {
            let key = (point.arc, point.side, point.output_rise);
            let entry = store.pilots.entry(key).or_insert_with(|| PilotTable { grid: grids[point.arc].clone(), values: BTreeMap::new() });
            entry.values.insert(grid_key(point.slew, point.load), result.map_err(|e| format!("{e:#}")));
        }
        Ok(())
    }

    pub fn fastest(&self) -> Result<f64> {
        self.shipped.waveform.index_1.first().copied().ok_or_else(|| anyhow!("empty driver waveform"))
    }

    /// Slowest side state at one grid point of one output edge: (delay, transition) in library units.
    fn value(&self, store: &Store, arc_index: usize, output_rise: bool, slew: f64, load: f64) -> Result<(f64, f64)> {
        let arc = &self.cell.arcs[arc_index];
        let input_rise = input_edge(self.cell, arc, output_rise)?;
        let mut values = Vec::new();
        for side in sides_for_edge(self.cell, arc, output_rise)? {
            let point = Point { arc: arc_index, side, output_rise, input_rise, slew, load };
            let measure = match store.measures.get(&point.key()) {
                Some(Ok(m)) => m,
                Some(Err(reason)) => bail!("{}: {reason}", point.key()),
                None => bail!("{}: not simulated", point.key()),
            };
            values.push(library_values(measure, &self.shipped.thresholds, self.shipped.time_unit_ns));
        }
        slowest(&values).ok_or_else(|| anyhow!("no side state gives this edge"))
    }

    fn tables(&self, store: &Store, arc_index: usize, grid: &Grid) -> Result<ArcTables> {
        let make = || -> Result<[Table; 4]> {
            let mut tables: [Table; 4] = std::array::from_fn(|_| Table {
                index_1: grid.slews.clone(),
                index_2: grid.loads.clone(),
                values: vec![vec![0.0; grid.loads.len()]; grid.slews.len()],
            });
            for (i, &slew) in grid.slews.iter().enumerate() {
                for (j, &load) in grid.loads.iter().enumerate() {
                    let (rise_delay, rise_transition) = self.value(store, arc_index, true, slew, load)?;
                    let (fall_delay, fall_transition) = self.value(store, arc_index, false, slew, load)?;
                    tables[0].values[i][j] = rise_delay;
                    tables[1].values[i][j] = fall_delay;
                    tables[2].values[i][j] = rise_transition;
                    tables[3].values[i][j] = fall_transition;
                }
            }
            Ok(tables)
        };
        let [cell_rise, cell_fall, rise_transition, fall_transition] = make()?;
        Ok(ArcTables { arc: self.cell.arcs[arc_index].clone(), cell_rise, cell_fall, rise_transition, fall_transition, sigma: None })
    }

    /// Worst error ratio of the four tables at one point against its simulation.
    fn ratio(&self, store: &Store, arc_index: usize, tables: &ArcTables, slew: f64, load: f64) -> Result<f64> {
        let picoseconds = 1e-3 / self.shipped.time_unit_ns;
        let (rise_delay, rise_transition) = self.value(store, arc_index, true, slew, load)?;
        let (fall_delay, fall_transition) = self.value(store, arc_index, false, slew, load)?;
        let pairs = [
            (&tables.cell_rise, rise_delay),
            (&tables.cell_fall, fall_delay),
            (&tables.rise_transition, rise_transition),
            (&tables.fall_transition, fall_transition),
        ];
        let mut worst: f64 = 0.0;
        for (table, simulated) in pairs {
            let model = interpolate(table, slew, load)?;
            worst = worst.max(error_ratio(model, simulated, self.bars.pct, self.bars.ps * picoseconds));
        }
        Ok(worst)
    }
}

/// Centre of every grid cell.
pub fn centres(grid: &Grid) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for i in 0..grid.slews.len() - 1 {
        for j in 0..grid.loads.len() - 1 {
            points.push((midpoint(grid.slews[i], grid.slews[i + 1]), midpoint(grid.loads[j], grid.loads[j + 1])));
        }
    }
    points
}

/// Midpoints of the four edges of cell (i, j): two across the slew interval, then
/// two across the load interval.
pub fn edge_midpoints(grid: &Grid, i: usize, j: usize) -> [(f64, f64); 4] {
    let slew = midpoint(grid.slews[i], grid.slews[i + 1]);
    let load = midpoint(grid.loads[j], grid.loads[j + 1]);
    [(slew, grid.loads[j]), (slew, grid.loads[j + 1]), (grid.slews[i], load), (grid.slews[i + 1], load)]
}

/// Worst centre ratio over the cells of the final grid.
fn worst_ratio(grid: &Grid, ratios: &BTreeMap<String, f64>) -> f64 {
    centres(grid).iter().filter_map(|c| ratios.get(&grid_key(c.0, c.1))).fold(f64::NAN, |w, r| if w.is_nan() || *r > w { *r } else { w })
}


pub struct CellOutcome {
    pub result: CellResult,
    /// Every simulated point: key, delay, transition, start level, or its fault.
    pub points: Vec<String>,
    pub misses: Vec<Miss>,
    /// Per arc: kit grid size, written grid size, worst between-point ratio.
    pub notes: Vec<String>,
    /// Every constraint search: its point, range, figure or fault.
    pub constraint_points: Vec<String>,
    /// Every sigma figure of a Monte Carlo cell, as TSV rows.
    pub sigma_rows: Vec<String>,
    /// Refinement and raising of a Monte Carlo cell's sigma grids.
    pub refinement: Option<refinement::Refinement>,
}

/// Nominal tables of every arc and, for a latch, its constraints.
pub fn characterise_all(job: &Job, rules: constraint::Rules) -> Result<CellOutcome> {
    let mut outcome = characterise(job)?;
    let found = constraint::characterise(job, &outcome.result, rules)?;
    outcome.result.constraints = found.tables;
    outcome.misses.extend(found.misses);
    outcome.notes.extend(found.notes);
    outcome.constraint_points = found.points.iter().map(constraint::Point::line).collect();
    Ok(outcome)
}

pub fn characterise(job: &Job) -> Result<CellOutcome> {
    let cell = job.cell;
    let mut store = Store { measures: BTreeMap::new(), pilots: BTreeMap::new() };
    let mut grids = Vec::new();
    for arc in &cell.arcs {
        let (slews, loads) = job.shipped_cell.grid(&arc.output, &arc.input)?;
        grids.push(Grid { slews, loads });
    }
    job.pilot(&mut store, &grids)?;

    let mut open: Vec<bool> = vec![true; cell.arcs.len()];
    let mut ratios: Vec<BTreeMap<String, f64>> = vec![BTreeMap::new(); cell.arcs.len()];
    let mut failures: Vec<Option<String>> = vec![None; cell.arcs.len()];
    let mut passed: Vec<BTreeSet<String>> = vec![BTreeSet::new(); cell.arcs.len()];

    for round in 0..=REFINE_ROUNDS {
        // grid points and the centres of cells not yet passed
        let mut wanted = Vec::new();
        for (a, grid) in grids.iter().enumerate().filter(|(a, _)| open[*a]) {
            wanted.extend(job.points_for(a, &grid.slews, &grid.loads)?);
            for (slew, load) in centres(grid).into_iter().filter(|c| !passed[a].contains(&grid_key(c.0, c.1))) {
                wanted.extend(job.points_for(a, &[slew], &[load])?);
            }
        }
        if wanted.is_empty() {
            break;
        }
        job.simulate(&mut store, &wanted, 2 * round)?;

        // failing centres, then the edge midpoints of their cells
        let mut failing: Vec<Vec<(usize, usize)>> = vec![Vec::new(); cell.arcs.len()];
        for a in 0..cell.arcs.len() {
            if !open[a] {
                continue;
            }
            let grid = &grids[a];
            let verdict = job.tables(&store, a, grid).and_then(|tables| {
                let mut cells = Vec::new();
                for i in 0..grid.slews.len() - 1 {
                    for j in 0..grid.loads.len() - 1 {
                        let centre = (midpoint(grid.slews[i], grid.slews[i + 1]), midpoint(grid.loads[j], grid.loads[j + 1]));
                        if passed[a].contains(&grid_key(centre.0, centre.1)) {
                            continue;
                        }
                        let ratio = job.ratio(&store, a, &tables, centre.0, centre.1)?;
                        ratios[a].insert(grid_key(centre.0, centre.1), ratio);
                        if ratio > job.bars.margin {
                            cells.push((i, j));
                        } else {
                            passed[a].insert(grid_key(centre.0, centre.1));
                        }
                    }
                }
                Ok(cells)
            });
            match verdict {
                Ok(cells) => failing[a] = cells,
                Err(error) => {
                    failures[a] = Some(format!("{error:#}"));
                    open[a] = false;
                }
            }
        }
        // the last round only reports, so it needs no edge midpoints
        let mut wanted = Vec::new();
        for a in (0..cell.arcs.len()).filter(|&a| open[a] && round < REFINE_ROUNDS) {
            for &(i, j) in &failing[a] {
                for (slew, load) in edge_midpoints(&grids[a], i, j) {
                    wanted.extend(job.points_for(a, &[slew], &[load])?);
                }
            }
        }
        job.simulate(&mut store, &wanted, 2 * round + 1)?;

        // split the axes whose edge midpoints miss, or both where none does
        for a in 0..cell.arcs.len() {
            if !open[a] {
                continue;
            }
            if failing[a].is_empty() {
                open[a] = false;
                continue;
            }
            if round == REFINE_ROUNDS {
                failures[a] = Some(format!(
                    "between-point error {:.2} of signoff's arc bar after {REFINE_ROUNDS} refinements",
                    worst_ratio(&grids[a], &ratios[a])
                ));
                open[a] = false;
                continue;
            }
            let grid = grids[a].clone();
            let verdict = job.tables(&store, a, &grid).and_then(|tables| {
                let mut split_slews = BTreeSet::new();
                let mut split_loads = BTreeSet::new();
                for &(i, j) in &failing[a] {
                    let mids = edge_midpoints(&grid, i, j);
                    let mut slew_miss = false;
                    let mut load_miss = false;
                    for (k, (slew, load)) in mids.iter().enumerate() {
                        if job.ratio(&store, a, &tables, *slew, *load)? > job.bars.margin {
                            if k < 2 {
                                slew_miss = true;
                            } else {
                                load_miss = true;
                            }
                        }
                    }
                    if slew_miss || !load_miss {
                        split_slews.insert(i);
                    }
                    if load_miss || !slew_miss {
                        split_loads.insert(j);
                    }
                }
                Ok((split_slews, split_loads))
            });
            match verdict {
                Ok((split_slews, split_loads)) => {
                    let grid = &mut grids[a];
                    let new_slews: Vec<f64> = split_slews.iter().map(|&i| midpoint(grid.slews[i], grid.slews[i + 1])).collect();
                    let new_loads: Vec<f64> = split_loads.iter().map(|&j| midpoint(grid.loads[j], grid.loads[j + 1])).collect();
                    grid.slews.extend(new_slews);
                    grid.loads.extend(new_loads);
                    grid.slews.sort_by(f64::total_cmp);
                    grid.loads.sort_by(f64::total_cmp);
                }
                Err(error) => {
                    failures[a] = Some(format!("{error:#}"));
                    open[a] = false;
                }
            }
        }
    }

    let mut arcs = Vec::new();
    let mut misses = Vec::new();
    let mut notes = Vec::new();
    for (a, arc) in cell.arcs.iter().enumerate() {
        let label = format!("{}->{}/{}", arc.input, arc.output, arc.timing_type.liberty());
        match &failures[a] {
            Some(reason) => misses.push(Miss { cell: cell.name.clone(), arc: label, reason: reason.clone() }),
            None => {
                arcs.push(job.tables(&store, a, &grids[a])?);
                let (kit_slews, kit_loads) = job.shipped_cell.grid(&arc.output, &arc.input)?;
                notes.push(format!(
                    "{} {label}: grid {}x{} (kit {}x{}), worst between-point error {:.2} of the bar",
                    cell.name,
                    grids[a].slews.len(),
                    grids[a].loads.len(),
                    kit_slews.len(),
                    kit_loads.len(),
                    worst_ratio(&grids[a], &ratios[a])
                ));
            }
        }
    }

    let caps = pin_caps(job)?;
    let points = store
        .measures
        .iter()
        .map(|(key, measure)| match measure {
            Ok(m) => format!("{key}\t{:.6e}\t{:.6e}\t{:.4}", m.delay, m.transition, m.start),
            Err(reason) => format!("{key}\t{reason}"),
        })
        .collect();
    Ok(CellOutcome {
        result: CellResult { cell: cell.clone(), arcs, caps, constraints: Vec::new() },
        points,
        misses,
        notes,
        constraint_points: Vec::new(),
        sigma_rows: Vec::new(),
        refinement: None,
    })
}

/// Time for the output to settle after each edge of the capacitance run.
pub const CAP_SETTLE: f64 = 3e-9;

/// Rise and fall capacitance of every input by charge over swing, with the pin
/// ramped up then down at the middle slew, the other inputs at the first state
/// that sensitises the pin's first arc, and the middle load on the output.
pub fn pin_caps(job: &Job) -> Result<BTreeMap<String, PinCap>> {
    let cell = job.cell;
    let vdd = job.bench.vdd;
    let mut blocks = Vec::new();
    let mut pins = Vec::new();
    for pin in cell.pins.iter().filter(|p| p.direction == crate::cell::Direction::Input) {
        let arc = cell
            .arcs
            .iter()
            .find(|arc| arc.input == pin.name)
            .ok_or_else(|| anyhow!("{}: input {} has no arc to measure its capacitance on", cell.name, pin.name))?;
        let (slews, loads) = job.shipped_cell.grid(&arc.output, &arc.input)?;
        let slew = slews[slews.len() / 2];
        let load = loads[loads.len() / 2];
        let length = ramp_length(job.shipped, slew);
        let fall_start = EDGE_START + length + CAP_SETTLE;
        let stop = fall_start + length + CAP_SETTLE;

        let mut waves = BTreeMap::new();
        for (name, high) in &arc.side_states[0] {
            waves.insert(name.clone(), vec![(0.0, rail(vdd, *high))]);
        }
        let mut wave = vec![(0.0, 0.0)];
        wave.extend(ramp(job.shipped, vdd, slew, EDGE_START, true));
        wave.extend(ramp(job.shipped, vdd, slew, fall_start, false));
        waves.insert(pin.name.clone(), wave);

        let name = format!("c{}", blocks.len());
        let fields = BTreeMap::from([
            ("point", name.clone()),
            ("label", format!("{} slew {slew} load {load}", pin.name)),
            ("step", seconds(STEP_FRACTION * job.input_2080(slew))),
            ("stop", seconds(stop)),
            ("input", pin.name.clone()),
            ("rise_from", seconds(EDGE_START)),
            ("rise_to", seconds(fall_start)),
        ]);
        let names = vec![format!("{name}r"), format!("{name}f")];
        blocks.push(Block { waves, load, template: "cap.sp", fields, names });
        pins.push(pin.name.clone());
    }
    if blocks.is_empty() {
        return Ok(BTreeMap::new());
    }

    let deck = frame(job.bench, &crate::cell::dut(cell), job.shipped, &blocks, &Frame::nominal(job.bench, job.seed)?)?;
    let outcome = job.runner.run(&deck.text, &job.bench.files, &deck.names).with_context(|| format!("{} capacitance", cell.name))?;
    let mut caps = BTreeMap::new();
    for (index, pin) in pins.iter().enumerate() {
        let charge = |suffix: &str| -> Result<f64> {
            let coulombs = outcome.get(&format!("c{index}{suffix}")).with_context(|| format!("{} {pin} capacitance", cell.name))?;
            Ok(coulombs.abs() / vdd * 1e12 / job.shipped.cap_unit_pf)
        };
        caps.insert(pin.clone(), PinCap { rise: charge("r")?, fall: charge("f")? });
    }
    (job.progress)(blocks.len());
    Ok(caps)
}

// ---------------------------------------------------------------------------
// Step rule against fine-step runs
// ---------------------------------------------------------------------------

/// Step of the reference runs that the step rule is held to.
pub const FINE_STEP: f64 = 0.1e-12;
/// The step rule's bar: the larger of an absolute time and a share of the value.
pub const STEP_RULE_SECONDS: f64 = 0.1e-12;
pub const STEP_RULE_SHARE: f64 = 0.002;

#[derive(Clone, Debug, PartialEq)]
pub struct StepCheck {
    pub label: String,
    pub what: &'static str,
    pub rule: f64,
    pub fine: f64,
}

impl StepCheck {
    pub fn passes(&self) -> bool {
        step_rule_holds(self.rule, self.fine)
    }
}

pub fn step_rule_holds(rule: f64, fine: f64) -> bool {
    let bar = STEP_RULE_SECONDS.max(STEP_RULE_SHARE * fine.abs());
    (rule - fine).abs() <= bar
}

/// The three fixed points of an arc: first, middle and last of the kit grid.
pub fn step_rule_points(slews: &[f64], loads: &[f64]) -> [(f64, f64); 3] {
    let middle = |v: &[f64]| v[v.len() / 2];
    [
        (slews[0], loads[0]),
        (middle(slews), middle(loads)),
        (slews[slews.len() - 1], loads[loads.len() - 1]),
    ]
}

pub fn step_rule(job: &Job) -> Result<Vec<StepCheck>> {
    let cell = job.cell;
    let mut points = Vec::new();
    for (a, arc) in cell.arcs.iter().enumerate() {
        let (slews, loads) = job.shipped_cell.grid(&arc.output, &arc.input)?;
        for (slew, load) in step_rule_points(&slews, &loads) {
            points.extend(job.points_for(a, &[slew], &[load])?);
        }
    }
    let mut edges = Vec::new();
    let mut pilot_windows = Vec::new();
    for point in &points {
        let edge = stimulus(cell, job.shipped, job.bench.vdd, point, job.fastest()?)?.1;
        pilot_windows.push(pilot_window(job.input_2080(point.slew), ramp_length(job.shipped, point.slew), edge));
        edges.push(edge);
    }
    let run = |windows: &[Window], title: &str| -> Result<Vec<Measure>> {
        let mut deck = arc_deck(job.bench, cell, job.shipped, &points, windows, &Frame::nominal(job.bench, job.seed)?)?;
        deck.text = deck.text.replacen("sample 0", &format!("sample 0 {title}"), 1);
        let outcome = job.runner.run(&deck.text, &job.bench.files, &deck.names)?;
        read_points(&outcome, points.len()).into_iter().collect::<Result<Vec<_>>>().with_context(|| format!("{} {title}", cell.name))
    };
    let pilots = run(&pilot_windows, "step rule pilot")?;
    let rule_windows: Vec<Window> = points
        .iter()
        .zip(&pilots)
        .zip(&edges)
        .map(|((p, pilot), &edge)| window_from_pilot(job.input_2080(p.slew), ramp_length(job.shipped, p.slew), edge, pilot))
        .collect();
    let fine_windows: Vec<Window> = rule_windows.iter().map(|w| Window { step: FINE_STEP, stop: w.stop }).collect();
    let rule = run(&rule_windows, "step rule")?;
    let fine = run(&fine_windows, "fine step")?;
    let mut checks = Vec::new();
    for ((point, r), f) in points.iter().zip(&rule).zip(&fine) {
        let arc = &cell.arcs[point.arc];
        let label = format!("{} {}->{} {}", cell.name, arc.input, arc.output, point.key());
        checks.push(StepCheck { label: label.clone(), what: "delay", rule: r.delay, fine: f.delay });
        checks.push(StepCheck { label, what: "transition", rule: r.transition, fine: f.transition });
    }
    (job.progress)(3 * points.len());
    Ok(checks)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table {
        // every corner differs
        Table {
            index_1: vec![0.1, 0.2, 0.4],
            index_2: vec![1.0, 3.0],
            values: vec![vec![1.0, 2.0], vec![3.0, 5.0], vec![4.0, 9.0]],
        }
    }

    #[test]
    fn interpolation_on_grid() {
        assert_eq!(interpolate(&table(), 0.2, 3.0).unwrap(), 5.0);
        assert_eq!(interpolate(&table(), 0.4, 1.0).unwrap(), 4.0);
    }

    #[test]
    fn interpolation_off_grid_both_axes() {
        // x halfway in the first interval, y a quarter of the way
        let expected = 0.5 * 0.75 * 1.0 + 0.5 * 0.75 * 3.0 + 0.5 * 0.25 * 2.0 + 0.5 * 0.25 * 5.0;
        assert!((interpolate(&table(), 0.15, 1.5).unwrap() - expected).abs() < 1e-12);
    }

    #[test]
    fn interpolation_last_interval() {
        // three quarters into the last x interval, at the last y
        let expected = 0.25 * 5.0 + 0.75 * 9.0;
        assert!((interpolate(&table(), 0.35, 3.0).unwrap() - expected).abs() < 1e-12);
        // and off the grid in y too
        let expected = 0.25 * (0.5 * 3.0 + 0.5 * 5.0) + 0.75 * (0.5 * 4.0 + 0.5 * 9.0);
        assert!((interpolate(&table(), 0.35, 2.0).unwrap() - expected).abs() < 1e-12);
    }

    #[test]
    fn table_values_off_the_grid() {
        let table = ShippedTable {
            variables: vec!["a".into(), "b".into()],
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![10.0, 20.0],
            values: vec![vec![1.0, 2.0], vec![3.0, 5.0], vec![4.0, 9.0]],
        };
        // off the grid in both axes, and in the last interval
        assert!((table_value(&table, 1.5, Some(15.0)).unwrap() - 2.75).abs() < 1e-12);
        assert!((table_value(&table, 3.0, Some(20.0)).unwrap() - 7.0).abs() < 1e-12);
        assert!((table_value(&table, 3.0, Some(15.0)).unwrap() - 5.25).abs() < 1e-12);
        let line = ShippedTable { variables: vec!["a".into()], index_1: vec![1.0, 2.0, 4.0], index_2: Vec::new(), values: vec![vec![1.0, 3.0, 4.0]] };
        assert!((table_value(&line, 3.0, None).unwrap() - 3.5).abs() < 1e-12);
        assert!((table_value(&line, 1.25, None).unwrap() - 1.5).abs() < 1e-12);
    }

    #[test]
    fn interpolation_rejects_bad_tables() {
        let mut bad = table();
        bad.index_1 = vec![0.1, 0.4, 0.2];
        assert!(interpolate(&bad, 0.15, 1.5).is_err());
        let mut ragged = table();
        ragged.values[1].pop();
        assert!(interpolate(&ragged, 0.15, 1.5).is_err());
    }

    #[test]
    fn error_ratio_bars() {
        // 5% of 100 ps is the bar above 40 ps, 2 ps below it
        assert!(error_ratio(104.9, 100.0, 5.0, 2.0) < 1.0);
        assert!(error_ratio(105.1, 100.0, 5.0, 2.0) > 1.0);
        assert!(error_ratio(11.9, 10.0, 5.0, 2.0) < 1.0);
        assert!(error_ratio(12.1, 10.0, 5.0, 2.0) > 1.0);
        assert!(error_ratio(7.9, 10.0, 5.0, 2.0) > 1.0);
    }

    #[test]
    fn step_rule_bar() {
        // 0.1 ps holds for small values, 0.2% for large ones
        assert!(step_rule_holds(20.09e-12, 20e-12));
        assert!(!step_rule_holds(20.11e-12, 20e-12));
        assert!(!step_rule_holds(19.89e-12, 20e-12));
        assert!(step_rule_holds(1.0019e-9, 1e-9));
        assert!(!step_rule_holds(1.0021e-9, 1e-9));
        assert!(!step_rule_holds(f64::NAN, 1e-9));
    }

    #[test]
    fn start_level_check() {
        let at = |start: f64| Measure { delay: 1e-11, transition: 1e-11, start };
        assert!(check_start(&at(0.17), true, 1.8).is_ok());
        assert!(check_start(&at(0.19), true, 1.8).is_err());
        assert!(check_start(&at(1.63), false, 1.8).is_ok());
        assert!(check_start(&at(1.61), false, 1.8).is_err());
        // a mid-rail start fails either way
        assert!(check_start(&at(0.9), true, 1.8).is_err());
        assert!(check_start(&at(0.9), false, 1.8).is_err());
        assert!(check_start(&at(f64::NAN), false, 1.8).is_err());
    }

    #[test]
    fn step_rule_points_are_first_middle_last() {
        let points = step_rule_points(&[1.0, 2.0, 3.0], &[10.0, 20.0, 30.0, 40.0]);
        assert_eq!(points, [(1.0, 10.0), (2.0, 30.0), (3.0, 40.0)]);
    }

    #[test]
    fn measure_limits() {
        let window = Window { step: 1e-12, stop: 1.2e-9 };
        let at = |delay: f64, transition: f64| Measure { delay, transition, start: 0.0 };
        // the span after an edge at 0.2 ns is 1 ns
        assert!(check_limits(&at(0.5e-9, 0.1e-9), 0.2e-9, &window).is_ok());
        assert!(check_limits(&at(0.5e-9, 0.999e-9), 0.2e-9, &window).is_ok());
        assert!(check_limits(&at(0.5e-9, 1.001e-9), 0.2e-9, &window).is_err());
        assert!(check_limits(&at(0.5e-9, 0.0), 0.2e-9, &window).is_err());
        assert!(check_limits(&at(0.5e-9, -1e-12), 0.2e-9, &window).is_err());
        assert!(check_limits(&at(-0.999e-9, 0.1e-9), 0.2e-9, &window).is_ok());
        assert!(check_limits(&at(-1.001e-9, 0.1e-9), 0.2e-9, &window).is_err());
        assert!(check_limits(&at(1.001e-9, 0.1e-9), 0.2e-9, &window).is_err());
        assert!(check_limits(&at(f64::NAN, 0.1e-9), 0.2e-9, &window).is_err());
    }

    #[test]
    fn slowest_side_state_either_order() {
        assert_eq!(slowest(&[(2.0, 0.5), (3.0, 0.4)]), Some((3.0, 0.4)));
        assert_eq!(slowest(&[(3.0, 0.4), (2.0, 0.5)]), Some((3.0, 0.4)));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn worst_ratio_either_order() {
        let grid = Grid { slews: vec![0.0, 2.0, 6.0], loads: vec![1.0, 3.0] };
        let mut ratios = BTreeMap::new();
        ratios.insert(grid_key(1.0, 2.0), 0.3);
        ratios.insert(grid_key(4.0, 2.0), 0.7);
        assert_eq!(worst_ratio(&grid, &ratios), 0.7);
        ratios.insert(grid_key(1.0, 2.0), 0.9);
        assert_eq!(worst_ratio(&grid, &ratios), 0.9);
        // a ratio of a cell no longer in the grid is not counted
        ratios.insert(grid_key(3.0, 2.0), 5.0);
        assert_eq!(worst_ratio(&grid, &ratios), 0.9);
    }

    #[test]
    fn pilot_estimate_interpolates() {
        let grid = Grid { slews: vec![0.1, 0.2, 0.4], loads: vec![1.0, 3.0] };
        let table = table();
        let mut values = BTreeMap::new();
        for (i, &slew) in grid.slews.iter().enumerate() {
            for (j, &load) in grid.loads.iter().enumerate() {
                let delay = table.values[i][j];
                values.insert(grid_key(slew, load), Ok(Measure { delay, transition: 2.0 * delay, start: 0.0 }));
            }
        }
        let mut store = Store { measures: BTreeMap::new(), pilots: BTreeMap::new() };
        store.pilots.insert((0, 0, true), PilotTable { grid: grid.clone(), values });
        let point = |slew: f64, load: f64| Point { arc: 0, side: 0, output_rise: true, input_rise: true, slew, load };
        for (slew, load) in [(0.15, 1.5), (0.35, 3.0), (0.35, 2.0)] {
            let estimate = store.pilot_estimate(&point(slew, load)).unwrap();
            let expected = interpolate(&table, slew, load).unwrap();
            assert!((estimate.delay - expected).abs() < 1e-12);
            assert!((estimate.transition - 2.0 * expected).abs() < 1e-12);
        }
        // outside the kit grid, another edge, or a failed pilot corner
        assert!(store.pilot_estimate(&point(0.5, 2.0)).is_err());
        assert!(store.pilot_estimate(&Point { output_rise: false, ..point(0.15, 1.5) }).is_err());
        store.pilots.get_mut(&(0, 0, true)).unwrap().values.insert(grid_key(0.4, 3.0), Err("failed".into()));
        assert!(store.pilot_estimate(&point(0.35, 2.0)).is_err());
        assert!(store.pilot_estimate(&point(0.15, 1.5)).is_ok());
    }

    #[test]
    fn centres_and_edges() {
        let grid = Grid { slews: vec![0.0, 2.0, 6.0], loads: vec![1.0, 3.0] };
        assert_eq!(centres(&grid), vec![(1.0, 2.0), (4.0, 2.0)]);
        assert_eq!(edge_midpoints(&grid, 1, 0), [(4.0, 1.0), (4.0, 3.0), (2.0, 2.0), (6.0, 2.0)]);
    }
}
