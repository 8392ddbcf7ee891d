// ---------------------------------------------------------------------------
// reference.rs : reference sample decks at the check points
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use rayon::prelude::*;

use super::draws::{Geometry, Printer, Table as DrawTable};
use super::library::{self, TimingSigma, What};
use super::points::{check_points, check_unseen, CheckPoint};
use super::regression::{self, Variable};
use super::{models, Models};
use crate::bench::{frame, ramp_length, Block, Frame, Framing, Window};
use crate::cell::{Arc, Cell, Sense, TimingType};
use crate::char::{self, interpolate, Point, Table};
use crate::deck::{self, seconds, Bench};
use crate::bench::Setup;
use crate::kit::shipped::{ShippedCell, ShippedTable};
use crate::kit::{self, Section};
use crate::spec::CellEntry;

// ---------------------------------------------------------------------------
// Step and stop
// ---------------------------------------------------------------------------

/// Largest step of a Monte Carlo transient, as a share of the smaller of the
/// input and output 20-80% times.
pub const STEP_SHARE: f64 = 0.05;
/// Time past twice the nominal delay and output 20-80% time before the stop.
pub const STOP_MARGIN: f64 = 20e-12;

/// Window of one transient from the nominal delay and output 20-80% time, in seconds.
pub fn window(input_2080: f64, ramp: f64, edge: f64, delay: f64, output_2080: f64) -> Result<Window> {
    if !(input_2080 > 0.0 && output_2080 > 0.0 && delay.is_finite() && ramp.is_finite()) {
        bail!("nominal delay {delay:.4e} s and output time {output_2080:.4e} s give no window");
    }
    let step = STEP_SHARE * input_2080.min(output_2080);
    Ok(Window { step, stop: edge + ramp + 2.0 * delay.max(0.0) + 2.0 * output_2080 + STOP_MARGIN })
}

// ---------------------------------------------------------------------------
// Arcs, edges and side states
// ---------------------------------------------------------------------------

/// Name of an arc on the miss list: RELATED->PIN/TIMING_TYPE.
pub fn arc_label(arc: &Arc) -> String {
    format!("{}->{}/{}", arc.input, arc.output, arc.timing_type.liberty())
}

/// The input edge that gives an output edge.
pub fn input_rises(arc: &Arc, output_rise: bool) -> Result<bool> {
    match (arc.timing_type, arc.sense) {
        (TimingType::RisingEdge, _) => Ok(true),
        (TimingType::Combinational, Sense::Positive) => Ok(output_rise),
        (TimingType::Combinational, Sense::Negative) => Ok(!output_rise),
        (TimingType::Combinational, Sense::Non) => bail!("a non-unate combinational arc has no one input edge"),
    }
}

/// Side states that give an output edge. On a latch's enable arc the data
/// level is the new output.
pub fn edge_sides(cell: &Cell, arc: &Arc, output_rise: bool) -> Result<Vec<usize>> {
    match arc.timing_type {
        TimingType::Combinational => Ok((0..arc.side_states.len()).collect()),
        TimingType::RisingEdge => {
            let latch = cell.latch.as_ref().ok_or_else(|| anyhow!("an edge arc without a latch"))?;
            let sides: Vec<usize> =
                (0..arc.side_states.len()).filter(|&s| arc.side_states[s].get(&latch.data) == Some(&output_rise)).collect();
            if sides.is_empty() {
                bail!("no side state gives this edge");
            }
            Ok(sides)
        }
    }
}

fn edge_word(rise: bool) -> &'static str {
    if rise {
        "rise"
    } else {
        "fall"
    }
}

// ---------------------------------------------------------------------------
// Plan of one cell
// ---------------------------------------------------------------------------

/// One output edge of one arc with its sigma tables and check points.
#[derive(Clone, Debug)]
pub struct EdgePlan {
    pub arc: usize,
    pub label: String,
    pub output_rise: bool,
    pub delay_sigma: Table,
    pub transition_sigma: Table,
    pub points: [CheckPoint; 4],
}

/// One transient: a check point of an edge under one side state.
#[derive(Clone, Debug)]
pub struct Transient {
    pub edge: usize,
    pub point: usize,
    pub spec: Point,
    pub window: Window,
    pub start: f64,
}

pub struct CellPlan {
    pub bench: Bench,
    pub cell: Cell,
    pub models: Models,
    pub variables: Vec<Variable>,
    pub edges: Vec<EdgePlan>,
    pub transients: Vec<Transient>,
    /// Arcs left out of the decks, with the reason.
    pub misses: Vec<(String, String)>,
    /// Largest relative standard error of the cell's device sigmas.
    pub device_error: f64,
    pub time_unit_ns: f64,
}

fn nldm(timing: &ShippedTable) -> Result<Table> {
    if timing.index_1.len() < 2 || timing.index_2.len() < 2 {
        bail!("a nominal table of {} by {} points", timing.index_1.len(), timing.index_2.len());
    }
    Ok(Table { index_1: timing.index_1.clone(), index_2: timing.index_2.clone(), values: timing.values.clone() })
}

fn same_arc(arc: &Arc, pin: &str, related_pin: &str, timing_type: &str) -> bool {
    pin == arc.output && related_pin.split_whitespace().any(|p| p == arc.input) && timing_type == arc.timing_type.liberty()
}

/// Modelled cell, its devices' variables, and the check points of every arc
/// and edge from the written library.
pub fn plan(context: &Setup, entry: &CellEntry, section: &Section, draws: &DrawTable, library_dir: &Path) -> Result<CellPlan> {
    let (bench, cell) = char::model(context, entry)?;
    let subckt = kit::read_subckt(&context.paths.netlist, &entry.name)?;
    let models = models(&context.build, section, &kit::bins::usages(&[&subckt])?)?;
    let mut printers = BTreeMap::new();
    for device in &subckt.devices {
        let geometry = Geometry::of(device)?;
        if let std::collections::btree_map::Entry::Vacant(slot) = printers.entry(geometry.name()) {
            slot.insert(Printer::new(&geometry, &models.files)?);
        }
    }
    let variables = regression::variables(&subckt, draws, &printers)?;
    let mut device_error: f64 = 0.0;
    for device in &subckt.devices {
        let geometry = Geometry::of(device)?;
        for variable in geometry.variables()? {
            device_error = device_error.max(draws.row(&geometry.key(variable))?.relative_error());
        }
    }

    // written library
    let path = library_dir.join(format!("{}.lib", entry.name));
    let written = kit::shipped::read(&path)?;
    let shipped = &context.shipped;
    if (written.time_unit_ns - shipped.time_unit_ns).abs() > 1e-12 || (written.cap_unit_pf - shipped.cap_unit_pf).abs() > 1e-12 {
        bail!("{}: units differ from the shipped header's", path.display());
    }
    let written_cell = written.cell(&entry.name)?;
    let sigma = library::read_sigma(&path, &entry.name)?;

    let mut plan = CellPlan {
        bench,
        cell: cell.clone(),
        models,
        variables,
        edges: Vec::new(),
        transients: Vec::new(),
        misses: Vec::new(),
        device_error,
        time_unit_ns: shipped.time_unit_ns,
    };
    for (a, arc) in cell.arcs.iter().enumerate() {
        let label = arc_label(arc);
        let mut edges = Vec::new();
        let mut transients = Vec::new();
        let planned = (|| -> Result<()> {
            for output_rise in [true, false] {
                let (edge, found) = plan_edge(context, &cell, written_cell, &sigma, a, output_rise)?;
                for mut transient in found {
                    transient.edge = plan.edges.len() + edges.len();
                    transients.push(transient);
                }
                edges.push(edge);
            }
            Ok(())
        })();
        match planned {
            Ok(()) => {
                plan.edges.extend(edges);
                plan.transients.extend(transients);
            }
            Err(error) => plan.misses.push((label, format!("{error:#}"))),
        }
    }
    Ok(plan)
}

fn plan_edge(
    context: &Setup,
    cell: &Cell,
    written: &ShippedCell,
    sigma: &[TimingSigma],
    a: usize,
    output_rise: bool,
) -> Result<(EdgePlan, Vec<Transient>)> {
    let arc = &cell.arcs[a];
    let shipped = &context.shipped;
    let word = edge_word(output_rise);
    let timings: Vec<&TimingSigma> = sigma.iter().filter(|t| same_arc(arc, &t.pin, &t.related_pin, &t.timing_type)).collect();
    let [timing] = timings.as_slice() else {
        bail!("{} timing groups in the written library, one expected", timings.len());
    };
    let delay_sigma = timing.table(output_rise, What::Delay)?.clone();
    let transition_sigma = timing.table(output_rise, What::Transition)?.clone();
    let points = check_points(&delay_sigma.index_1, &delay_sigma.index_2).context("sigma table index")?;
    for point in &points {
        check_unseen(&delay_sigma.index_1, &delay_sigma.index_2, point).context("delay sigma table")?;
        check_unseen(&transition_sigma.index_1, &transition_sigma.index_2, point).context("transition sigma table")?;
    }

    // nominal tables for each transient's window
    let nominal = written
        .timings
        .iter()
        .find(|t| same_arc(arc, &t.pin, &t.related_pin, &t.timing_type))
        .ok_or_else(|| anyhow!("no nominal timing group"))?;
    let table = |name: &str| -> Result<Table> {
        nldm(nominal.tables.get(name).ok_or_else(|| anyhow!("no nominal {name}"))?)
    };
    let delay_table = table(&format!("cell_{word}"))?;
    let transition_table = table(&format!("{word}_transition"))?;

    let fastest = *shipped.waveform.index_1.first().ok_or_else(|| anyhow!("empty driver waveform"))?;
    let seconds_of = |value: f64| value * shipped.time_unit_ns * 1e-9;
    let input_rise = input_rises(arc, output_rise)?;
    let mut transients = Vec::new();
    for (p, point) in points.iter().enumerate() {
        let delay = seconds_of(interpolate(&delay_table, point.slew, point.load)?);
        let output_2080 = seconds_of(interpolate(&transition_table, point.slew, point.load)?) * shipped.thresholds.slew_derate;
        for side in edge_sides(cell, arc, output_rise)? {
            let spec = Point { arc: a, side, output_rise, input_rise, slew: point.slew, load: point.load };
            let (_, start) = char::stimulus(cell, shipped, context.spec.corner().voltage, &spec, fastest)?;
            let window = window(seconds_of(point.slew), ramp_length(shipped, point.slew), start, delay, output_2080)?;
            transients.push(Transient { edge: 0, point: p, spec, window, start });
        }
    }
    let edge = EdgePlan { arc: a, label: arc_label(arc), output_rise, delay_sigma, transition_sigma, points };
    Ok((edge, transients))
}

// ---------------------------------------------------------------------------
// Sample decks
// ---------------------------------------------------------------------------

/// Deck text and printed names of one sample: every device variable first,
/// then each transient's delay, transition and output level at its edge.
pub fn sample_deck(context: &Setup, plan: &CellPlan, sample: usize) -> Result<(String, Vec<String>)> {
    let shipped = &context.shipped;
    let vdd = context.spec.corner().voltage;
    let thresholds = &shipped.thresholds;
    let fastest = *shipped.waveform.index_1.first().ok_or_else(|| anyhow!("empty driver waveform"))?;
    let mut preamble = String::new();
    let mut names = Vec::new();
    for (k, variable) in plan.variables.iter().enumerate() {
        preamble += &format!("let q{k} = {}\nprint q{k}\n", variable.vector);
        names.push(format!("q{k}"));
    }
    let mut blocks = Vec::new();
    for (k, transient) in plan.transients.iter().enumerate() {
        let spec = &transient.spec;
        let arc = &plan.cell.arcs[spec.arc];
        let (waves, start) = char::stimulus(&plan.cell, shipped, vdd, spec, fastest)?;
        let name = format!("p{k}");
        let input_level = if spec.input_rise { thresholds.input_rise } else { thresholds.input_fall } * vdd;
        let output_level = if spec.output_rise { thresholds.output_rise } else { thresholds.output_fall } * vdd;
        let (from, to) = if spec.output_rise {
            (thresholds.slew_lower_rise * vdd, thresholds.slew_upper_rise * vdd)
        } else {
            (thresholds.slew_upper_fall * vdd, thresholds.slew_lower_fall * vdd)
        };
        let fields = BTreeMap::from([
            ("point", name.clone()),
            ("label", format!("check {} {} side {} slew {} load {}", arc_label(arc), edge_word(spec.output_rise), spec.side, spec.slew, spec.load)),
            ("step", seconds(transient.window.step)),
            ("stop", seconds(transient.window.aligned_stop())),
            ("input", arc.input.clone()),
            ("output", arc.output.clone()),
            ("input_level", format!("{input_level}")),
            ("output_level", format!("{output_level}")),
            ("input_edge", edge_word(spec.input_rise).to_string()),
            ("output_edge", edge_word(spec.output_rise).to_string()),
            ("edge", seconds(start)),
            ("slew_from", format!("{from}")),
            ("slew_to", format!("{to}")),
        ]);
        let block_names: Vec<String> = ["d", "s", "v"].iter().map(|suffix| format!("{name}{suffix}")).collect();
        names.extend(block_names.iter().cloned());
        blocks.push(Block { waves, load: spec.load, template: "point.sp", fields, names: block_names });
    }
    let settings = Frame {
        sample,
        seed: deck::seed(context.spec.monte_carlo.check_seed, "check", "-", &plan.cell.name, sample),
        models: plan.models.text.clone(),
        framing: Framing::Alter,
        preamble,
    };
    let deck = frame(&plan.bench, &crate::cell::dut(&plan.cell), shipped, &blocks, &settings)?;
    Ok((deck.text, names))
}

/// Draws and measures of one sample: delay and transition (20-80% time) in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub draws: Vec<f64>,
    pub measures: Vec<Result<(f64, f64), String>>,
}

/// Output level before the edge within 10% of the rail it leaves, a positive
/// transition and a delay inside the run.
pub fn check_measure(delay: f64, transition: f64, level: f64, output_rise: bool, vdd: f64, start: f64, window: &Window) -> Result<()> {
    let from_rail = if output_rise { level } else { vdd - level };
    if !(from_rail <= 0.1 * vdd) {
        bail!("output at {level:.3} V before the edge, not within 10% of its starting rail");
    }
    let span = window.stop - start;
    if !(transition > 0.0 && transition < span) {
        bail!("transition {transition:.4e} s outside (0, {span:.4e}) s");
    }
    if !(delay > -span && delay < span) {
        bail!("delay {delay:.4e} s outside the run");
    }
    Ok(())
}

pub fn run_sample(context: &Setup, plan: &CellPlan, sample: usize) -> Result<Sample> {
    let (text, names) = sample_deck(context, plan, sample)?;
    let outcome = context.runner.run(&text, &plan.models.files, &names)?;
    if let Some(error) = outcome.errors.first() {
        bail!("deck fault: {error}");
    }
    let draws = (0..plan.variables.len())
        .map(|k| outcome.get(&format!("q{k}")))
        .collect::<Result<Vec<f64>>>()
        .context("device draws")?;
    let vdd = context.spec.corner().voltage;
    let measures = plan
        .transients
        .iter()
        .enumerate()
        .map(|(k, transient)| {
            let get = |suffix: &str| outcome.get(&format!("p{k}{suffix}"));
            let measured = (|| -> Result<(f64, f64)> {
                let (delay, transition, level) = (get("d")?, get("s")?, get("v")?);
                check_measure(delay, transition, level, transient.spec.output_rise, vdd, transient.start, &transient.window)?;
                Ok((delay, transition))
            })();
            measured.map_err(|e| format!("{e:#}"))
        })
        .collect();
    Ok(Sample { draws, measures })
}

/// Every sample of a cell, in parallel.
pub fn run_samples(context: &Setup, plan: &CellPlan, samples: usize, jobs: usize) -> Result<Vec<Result<Sample, String>>> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    Ok(pool.install(|| {
        (0..samples)
            .into_par_iter()
            .map(|sample| run_sample(context, plan, sample).map_err(|e| format!("sample {sample}: {e:#}")))
            .collect()
    }))
}

// ---------------------------------------------------------------------------
// Figures over the samples
// ---------------------------------------------------------------------------

/// One figure's values over the samples, in ps, for the slowest side state by mean delay.
#[derive(Clone, Debug, PartialEq)]
pub struct Series {
    pub edge: usize,
    pub point: usize,
    pub what: What,
    pub side: Result<usize, String>,
    pub values: Result<Vec<f64>, String>,
}

/// Mean delay, side state and the (delay, transition) samples of the slowest side so far.
type Slowest = (f64, usize, Vec<(f64, f64)>);

/// Delay and transition series of every edge and point. A failed sample or
/// point voids the figure.
pub fn series(plan: &CellPlan, samples: &[Result<Sample, String>], slew_derate: f64) -> Vec<Series> {
    let mut found = Vec::new();
    for (e, edge) in plan.edges.iter().enumerate() {
        for p in 0..edge.points.len() {
            let indices: Vec<usize> = (0..plan.transients.len()).filter(|&k| plan.transients[k].edge == e && plan.transients[k].point == p).collect();
            let chosen = (|| -> Result<(usize, Vec<(f64, f64)>), String> {
                let mut best: Option<Slowest> = None;
                for &k in &indices {
                    let mut values = Vec::new();
                    for (s, sample) in samples.iter().enumerate() {
                        let sample = sample.as_ref().map_err(Clone::clone)?;
                        let measure = sample.measures.get(k).ok_or_else(|| format!("sample {s} lacks transient {k}"))?;
                        values.push(measure.clone().map_err(|reason| format!("sample {s} side {}: {reason}", plan.transients[k].spec.side))?);
                    }
                    if values.is_empty() {
                        return Err("no samples".to_string());
                    }
                    let mean = values.iter().map(|v| v.0).sum::<f64>() / values.len() as f64;
                    if best.as_ref().is_none_or(|(m, _, _)| mean > *m) {
                        best = Some((mean, plan.transients[k].spec.side, values));
                    }
                }
                best.map(|(_, side, values)| (side, values)).ok_or_else(|| "no side state gives this edge".to_string())
            })();
            for what in [What::Delay, What::Transition] {
                let (side, values) = match &chosen {
                    Ok((side, values)) => {
                        let pick = |v: &(f64, f64)| match what {
                            What::Delay => v.0 * 1e12,
                            What::Transition => v.1 / slew_derate * 1e12,
                        };
                        (Ok(*side), Ok(values.iter().map(pick).collect()))
                    }
                    Err(reason) => (Err(reason.clone()), Err(reason.clone())),
                };
                found.push(Series { edge: e, point: p, what, side, values });
            }
        }
    }
    found
}

/// The draws of every sample, `draws[sample][variable]`.
pub fn draws(samples: &[Result<Sample, String>]) -> Result<Vec<Vec<f64>>> {
    samples.iter().map(|s| s.as_ref().map(|s| s.draws.clone()).map_err(|e| anyhow!("{e}"))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn window_from_nominal_figures() {
        // 0.05 of the smaller 20-80% time, stop past twice the delay and output time
        let window = window(100e-12, 125e-12, 0.2e-9, 50e-12, 40e-12).unwrap();
        assert!((window.step - 2e-12).abs() < 1e-24);
        assert!((window.stop - (0.2e-9 + 125e-12 + 100e-12 + 80e-12 + STOP_MARGIN)).abs() < 1e-21);
        let window_input = super::window(30e-12, 40e-12, 0.2e-9, -5e-12, 40e-12).unwrap();
        assert!((window_input.step - 1.5e-12).abs() < 1e-24);
        assert!(super::window(30e-12, 40e-12, 0.2e-9, 5e-12, 0.0).is_err());
        assert!(super::window(30e-12, 40e-12, 0.2e-9, f64::NAN, 1e-12).is_err());
    }

    #[test]
    fn measure_limits() {
        let window = Window { step: 1e-12, stop: 1.2e-9 };
        assert!(check_measure(1e-10, 5e-11, 0.17, true, 1.8, 0.2e-9, &window).is_ok());
        assert!(check_measure(1e-10, 5e-11, 0.19, true, 1.8, 0.2e-9, &window).is_err());
        assert!(check_measure(1e-10, 5e-11, 1.63, false, 1.8, 0.2e-9, &window).is_ok());
        assert!(check_measure(1e-10, 5e-11, 1.61, false, 1.8, 0.2e-9, &window).is_err());
        assert!(check_measure(1e-10, 0.0, 0.0, true, 1.8, 0.2e-9, &window).is_err());
        assert!(check_measure(1e-10, 1.001e-9, 0.0, true, 1.8, 0.2e-9, &window).is_err());
        assert!(check_measure(1.001e-9, 1e-11, 0.0, true, 1.8, 0.2e-9, &window).is_err());
        assert!(check_measure(f64::NAN, 1e-11, 0.0, true, 1.8, 0.2e-9, &window).is_err());
    }

    fn plan_of(sides: usize) -> CellPlan {
        let table = Table { index_1: vec![0.1, 0.2, 0.3], index_2: vec![1.0, 2.0, 3.0], values: vec![vec![1.0; 3]; 3] };
        let point = CheckPoint { slew: 0.13, load: 1.3, slew_place: super::super::points::Place::Inner, load_place: super::super::points::Place::Inner };
        let cell = Cell {
            name: "nokit_inv".into(),
            ports: Vec::new(),
            pg_pins: Vec::new(),
            pins: Vec::new(),
            functions: BTreeMap::new(),
            arcs: Vec::new(),
            latch: None,
            area: 1.0,
        };
        let edge = EdgePlan { arc: 0, label: "A->Y/combinational".into(), output_rise: true, delay_sigma: table.clone(), transition_sigma: table, points: [point; 4] };
        let window = Window { step: 1e-12, stop: 1e-9 };
        let transients = (0..sides)
            .map(|side| Transient {
                edge: 0,
                point: 0,
                spec: Point { arc: 0, side, output_rise: true, input_rise: false, slew: 0.13, load: 1.3 },
                window,
                start: 0.2e-9,
            })
            .collect();
        CellPlan {
            bench: Bench {
                cell: "nokit_inv".into(),
                netlist: String::new(),
                ports: Vec::new(),
                models: Vec::new(),
                files: Vec::new(),
                drawn_once: Default::default(),
                params: Vec::new(),
                supplies: Vec::new(),
                vdd: 1.8,
                temperature: 25.0,
                templates: Default::default(),
            },
            cell,
            models: Models { text: String::new(), files: Vec::new() },
            variables: Vec::new(),
            edges: vec![edge],
            transients,
            misses: Vec::new(),
            device_error: 0.0,
            time_unit_ns: 1.0,
        }
    }

    #[test]
    fn slowest_side_by_mean_delay_either_order() {
        for (first, second, slow) in [(10e-12, 12e-12, 1), (12e-12, 10e-12, 0)] {
            let samples: Vec<Result<Sample, String>> = (0..3)
                .map(|s| {
                    let shift = s as f64 * 1e-12;
                    Ok(Sample { draws: vec![], measures: vec![Ok((first + shift, 20e-12)), Ok((second + shift, 30e-12))] })
                })
                .collect();
            let found = series(&plan_of(2), &samples, 0.5);
            // four points of one edge, only the first of them simulated
            assert_eq!(found.len(), 8);
            assert!(found[2..].iter().all(|s| s.values.is_err()));
            assert_eq!(found[0].side, Ok(slow));
            let values = found[1].values.as_ref().unwrap();
            // transition over the slew derate, in ps
            let expected = if slow == 1 { 60.0 } else { 40.0 };
            assert!((values[0] - expected).abs() < 1e-9);
        }
    }

    #[test]
    fn failed_point_or_sample_voids_the_figure() {
        let good = Ok(Sample { draws: vec![], measures: vec![Ok((1e-11, 2e-11))] });
        let failed = Ok(Sample { draws: vec![], measures: vec![Err("meas failed".to_string())] });
        let found = series(&plan_of(1), &[good.clone(), failed], 1.0);
        assert!(found.iter().all(|s| s.values.is_err()));
        assert!(series(&plan_of(1), std::slice::from_ref(&good), 1.0)[0].values.is_ok());
        let found = series(&plan_of(1), &[good.clone(), Err("deck fault".to_string())], 1.0);
        assert!(found.iter().all(|s| s.values.is_err()));
        assert!(draws(&[good, Err("deck fault".to_string())]).is_err());
    }
}
