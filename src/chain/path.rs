// ---------------------------------------------------------------------------
// chain/path.rs : timed paths of mixed cells
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::{read_prefixed, Deck, Measure, PILOT_STAGE};
use crate::bench::{self, ramp_length, sample_step, Models, Window, EDGE_START, WINDOW_SHARE};
use crate::cell::{Direction, Sense, TimingType};
use crate::char::{self, Job};
use crate::deck::seconds;
use crate::spice::Outcome;

/// Node of the latch's data input where a latch launches the path.
const DATA_NODE: &str = "pd";

// ---------------------------------------------------------------------------
// Path
// ---------------------------------------------------------------------------

/// One stage: a cell's job and the arc the path runs through.
pub struct Stage<'a> {
    pub job: &'a Job<'a>,
    pub arc: usize,
}

/// Stages from a ramp of the library's driver waveform at `slew` (ns) on the
/// first arc's input, or from a latch's enable opening with its data already
/// at the new level.
pub struct Path<'a> {
    pub name: String,
    pub stages: Vec<Stage<'a>>,
    pub slew: f64,
}

/// Node at the output of stage `k`; node 0 is the first stage's input.
pub fn node(k: usize) -> String {
    format!("p{k}")
}

impl Path<'_> {
    /// Whether the first stage is a latch that launches from its enable.
    pub fn latch_launch(&self) -> Result<bool> {
        let first = self.stages.first().ok_or_else(|| anyhow!("path {} has no stages", self.name))?;
        let arc = &first.job.cell.arcs[first.arc];
        Ok(arc.timing_type == TimingType::RisingEdge && first.job.cell.latch.as_ref().is_some_and(|l| l.enable == arc.input))
    }

    /// Edges at each stage's input and output. A launch is named by the edge at
    /// the first stage's input, or for a latch launch by the latch's output edge.
    pub fn edges(&self, launch_rise: bool) -> Result<Vec<(bool, bool)>> {
        let latch = self.latch_launch()?;
        let mut edges = Vec::new();
        let mut edge = launch_rise;
        for (k, stage) in self.stages.iter().enumerate() {
            let cell = stage.job.cell;
            let arc = cell.arcs.get(stage.arc).ok_or_else(|| anyhow!("{}: no arc {}", cell.name, stage.arc))?;
            if k == 0 && latch {
                edges.push((true, launch_rise));
                continue;
            }
            ensure!(
                arc.timing_type == TimingType::Combinational,
                "path {} stage {}: {} {} -> {} is {}; only the first stage may be a latch's enable",
                self.name,
                k + 1,
                cell.name,
                arc.input,
                arc.output,
                arc.timing_type.liberty()
            );
            let output = match arc.sense {
                Sense::Positive => edge,
                Sense::Negative => !edge,
                Sense::Non => bail!("path {} stage {}: {} -> {} of {} is non-unate", self.name, k + 1, arc.input, arc.output, cell.name),
            };
            edges.push((edge, output));
            edge = output;
        }
        Ok(edges)
    }

    pub fn output_rise(&self, launch_rise: bool) -> Result<bool> {
        self.edges(launch_rise)?.last().map(|e| e.1).ok_or_else(|| anyhow!("path {} has no stages", self.name))
    }

    /// Every stage's cell once, in path order.
    pub fn cells(&self) -> Vec<&Job<'_>> {
        let mut found: Vec<&Job> = Vec::new();
        for stage in &self.stages {
            if !found.iter().any(|j| j.cell.name == stage.job.cell.name) {
                found.push(stage.job);
            }
        }
        found
    }

    fn first(&self) -> Result<&Stage<'_>> {
        self.stages.first().ok_or_else(|| anyhow!("path {} has no stages", self.name))
    }

    /// Input waveforms of one launch, and the start of the measured edge.
    fn launch(&self, launch_rise: bool) -> Result<(Vec<(String, bench::Pwl)>, f64)> {
        let first = self.first()?;
        let job = first.job;
        let vdd = job.bench.vdd;
        if self.latch_launch()? {
            let arc = &job.cell.arcs[first.arc];
            let (slews, _) = job.shipped_cell.grid(&arc.output, &arc.input)?;
            let fastest = *slews.first().ok_or_else(|| anyhow!("{}: empty slew index", job.cell.name))?;
            let (enable, data, edge) = bench::latch_write(job.shipped, vdd, fastest, self.slew, launch_rise);
            Ok((vec![("vlaunch".to_string(), enable), ("vdata".to_string(), data)], edge))
        } else {
            Ok((vec![("vlaunch".to_string(), bench::input_edge(job.shipped, vdd, self.slew, launch_rise))], EDGE_START))
        }
    }

    /// The label of one launch in logs and errors.
    pub fn label(&self, launch_rise: bool) -> String {
        format!("path {} {} launch", self.name, if launch_rise { "rising" } else { "falling" })
    }
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

fn pwl(wave: &bench::Pwl) -> String {
    wave.iter().map(|(t, v)| format!(" {} {v}", seconds(*t))).collect()
}

/// Values a path deck prints, and control lines run before the transient
/// of run k, such as a switch changed by `alterparam` and a `reset`.
#[derive(Clone, Debug, Default)]
pub struct Prints {
    pub text: String,
    pub printed: Vec<String>,
    pub between: Vec<(usize, String)>,
}

/// A deck of the path under each launch of `runs`, a transient each, with
/// the inputs moved to the next launch by `alter`. With several launches,
/// launch k's measures take the prefix `e{k}`.
pub fn deck(path: &Path, runs: &[(bool, &Window)], models: &Models, sample: usize, seed: u64, prints: &Prints) -> Result<Deck> {
    ensure!(!runs.is_empty(), "a path deck without a launch");
    let first = path.first()?;
    let job = first.job;
    let vdd = job.bench.vdd;
    let latch = path.latch_launch()?;
    let count = path.stages.len();

    // cells and supplies, each once
    let mut netlists = String::new();
    let mut supplies: BTreeMap<String, f64> = BTreeMap::new();
    for cell in path.cells() {
        netlists += &cell.bench.netlist;
        netlists += "\n";
        for (port, volts) in &cell.bench.supplies {
            if let Some(other) = supplies.insert(port.clone(), *volts) {
                ensure!(other == *volts, "supply {port} at {other} V and {volts} V on one path");
            }
        }
    }
    let supplies: String = supplies.iter().map(|(port, volts)| format!("v{port} {port} 0 {volts}\n")).collect();

    // launch sources, then each stage's side inputs on nodes of its own
    let (waves, _) = path.launch(runs[0].0)?;
    let mut inputs = String::new();
    for (source, wave) in &waves {
        let node = if source == "vdata" { DATA_NODE.to_string() } else { node(0) };
        writeln!(inputs, "{source} {node} 0 pwl({} )", pwl(wave))?;
    }
    let mut stages = String::new();
    for (k, stage) in path.stages.iter().enumerate() {
        let cell = stage.job.cell;
        let arc = &cell.arcs[stage.arc];
        let data = if k == 0 && latch { cell.latch.as_ref().map(|l| l.data.clone()) } else { None };
        let levels = arc.side_states.first().ok_or_else(|| anyhow!("{}: {} -> {} has no side state", cell.name, arc.input, arc.output))?;
        for pin in cell.pins.iter().filter(|p| p.direction == Direction::Input && p.name != arc.input && Some(&p.name) != data.as_ref()) {
            let high = *levels.get(&pin.name).ok_or_else(|| anyhow!("{}: no side level for {}", cell.name, pin.name))?;
            let (number, pin) = (k + 1, pin.name.to_ascii_lowercase());
            writeln!(inputs, "vs{number}_{pin} s{number}_{pin} 0 {}", bench::rail(vdd, high))?;
        }
        let side = |pin: &str| {
            if Some(pin) == data.as_deref() {
                DATA_NODE.to_string()
            } else {
                format!("s{}_{}", k + 1, pin.to_ascii_lowercase())
            }
        };
        writeln!(stages, "{}", super::instance_line_with(stage.job, stage.arc, &super::stage(k + 1), &node(k), &node(k + 1), &side)?)?;
    }
    let last = path.stages.last().ok_or_else(|| anyhow!("path {} has no stages", path.name))?;
    let side = |pin: &str| format!("s{count}_{}", pin.to_ascii_lowercase());
    writeln!(stages, "{}", super::instance_line_with(last.job, last.arc, super::LOAD, &node(count), "pend", &side)?)?;

    // one transient a launch
    let mut transients = Vec::new();
    let mut names = Vec::new();
    for (k, (launch_rise, window)) in runs.iter().enumerate() {
        let edges = path.edges(*launch_rise)?;
        let (waves, start) = path.launch(*launch_rise)?;
        let mut alter: String = prints.between.iter().filter(|(at, _)| *at == k).map(|(_, text)| format!("{}\n", text.trim_end())).collect();
        if k > 0 {
            for (source, wave) in &waves {
                writeln!(alter, "alter @{source}[pwl] = [{} ]", pwl(wave))?;
            }
        }
        let measured = super::Edges { input_rise: edges[0].0, output_rise: edges[count - 1].1, start };
        let (text, measures) = super::transient(job, &super::prefix(k, runs.len()), window, (&node(0), &node(count)), &measured, alter)?;
        transients.push(text);
        names.extend(measures);
    }

    let values = BTreeMap::from([
        ("name", path.name.clone()),
        ("count", count.to_string()),
        ("sample", sample.to_string()),
        ("seed", seed.to_string()),
        ("models", models.text.clone()),
        ("netlists", netlists),
        ("temperature", format!("{}", job.bench.temperature)),
        ("supplies", supplies),
        ("inputs", inputs),
        ("stages", stages),
        ("prints", prints.text.clone()),
        ("transients", transients.join("\n")),
    ]);
    let text = job.bench.template("path.sp")?.fill(&values)?;
    names.extend(prints.printed.iter().cloned());
    Ok(Deck { text, names, files: models.files.clone() })
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Runs one deck of the path under each launch and checks every launch's measures.
pub fn run(path: &Path, runs: &[(bool, &Window)], models: &Models, sample: usize, seed: u64, prints: &Prints) -> Result<(Vec<Measure>, Outcome)> {
    let deck = deck(path, runs, models, sample, seed, prints)?;
    let job = path.first()?.job;
    let outcome = job.runner.run(&deck.text, &deck.files, &deck.names).with_context(|| format!("path {} sample {sample}", path.name))?;
    let mut measures = Vec::new();
    for (k, (launch_rise, window)) in runs.iter().enumerate() {
        let label = || format!("{} sample {sample}", path.label(*launch_rise));
        let measure = read_prefixed(&outcome, &super::prefix(k, runs.len())).with_context(label)?;
        let (_, edge) = path.launch(*launch_rise)?;
        super::check_after(&measure, path.output_rise(*launch_rise)?, job.bench.vdd, edge, window).with_context(label)?;
        measures.push(measure);
    }
    Ok((measures, outcome))
}

/// The nominal run of one launch at its sample window, found from a pilot
/// run that allows each stage PILOT_STAGE.
pub fn nominal(path: &Path, launch_rise: bool, models: &Models) -> Result<(Measure, Window)> {
    let job = path.first()?.job;
    let (_, edge) = path.launch(launch_rise)?;
    let ramp = ramp_length(job.shipped, path.slew);
    let single = char::pilot_window(job.input_2080(path.slew), ramp, edge);
    let pilot = Window { step: single.step, stop: edge + ramp + (path.stages.len() + 2) as f64 * PILOT_STAGE };
    let (coarse, _) = run(path, &[(launch_rise, &pilot)], models, 0, 1, &Prints::default()).with_context(|| format!("{} pilot", path.label(launch_rise)))?;
    let step = sample_step(coarse[0].input_transition, coarse[0].output_transition);
    let stop = edge + ramp + WINDOW_SHARE * (coarse[0].arrival - edge + coarse[0].output_transition) + 20e-12;
    let window = Window { step, stop };
    let (measures, _) = run(path, &[(launch_rise, &window)], models, 0, 1, &Prints::default()).with_context(|| format!("{} nominal", path.label(launch_rise)))?;
    Ok((measures[0], window))
}
