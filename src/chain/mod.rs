// ---------------------------------------------------------------------------
// chain/mod.rs : chains of one cell through its data arc
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};
use rayon::prelude::*;

use crate::bench::{self, ramp_length, sample_step, Models, Switches, Window, EDGE_START, WINDOW_SHARE};
use crate::cell::{Direction, Sense, TimingType};
use crate::char::{self, Job};
use crate::deck::seconds;
use crate::kit::mismatch::Variable;
use crate::spice::Outcome;

pub mod path;

// ---------------------------------------------------------------------------
// Chain
// ---------------------------------------------------------------------------

/// Uncounted copies before and after the counted stages.
pub const DRIVER: &str = "xdrive";
pub const LOAD: &str = "xload";
/// Time the pilot allows each stage, driver and load copies included.
pub const PILOT_STAGE: f64 = 1e-9;
/// Measures of every chain deck.
pub const MEASURES: [&str; 5] = ["d", "w", "i", "s", "v"];

/// A chain of `depth` counted stages of one arc, with the edge given at the
/// first counted input.
#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub arc: usize,
    pub side: usize,
    pub depth: usize,
    pub launch_rise: bool,
    /// Ramp into the driver copy, ns.
    pub slew: f64,
}

/// Instance name of counted stage `k`, from 1.
pub fn stage(k: usize) -> String {
    format!("xs{k}")
}

/// Node at the output of counted stage `k`; node 0 is the driver copy's output.
fn node(k: usize) -> String {
    format!("c{k}")
}

impl Chain {
    /// Whether each stage inverts its input edge.
    pub fn inverting(&self, job: &Job) -> Result<bool> {
        let arc = job.cell.arcs.get(self.arc).ok_or_else(|| anyhow!("{}: no arc {}", job.cell.name, self.arc))?;
        ensure!(
            arc.timing_type == TimingType::Combinational,
            "{}: the chain bench takes combinational arcs, {} -> {} is {}",
            job.cell.name,
            arc.input,
            arc.output,
            arc.timing_type.liberty()
        );
        match arc.sense {
            Sense::Positive => Ok(false),
            Sense::Negative => Ok(true),
            Sense::Non => bail!("{}: {} -> {} is non-unate, so a chain of it has no fixed edge", job.cell.name, arc.input, arc.output),
        }
    }

    /// Edge at the output of counted stage `k`, or at the first counted input for 0.
    pub fn edge_after(&self, job: &Job, k: usize) -> Result<bool> {
        Ok(if self.inverting(job)? && k % 2 == 1 { !self.launch_rise } else { self.launch_rise })
    }

    pub fn output_rise(&self, job: &Job) -> Result<bool> {
        self.edge_after(job, self.depth)
    }

    pub fn label(&self, job: &Job) -> String {
        let arc = &job.cell.arcs[self.arc];
        format!(
            "{} {}->{} depth {} {} launch",
            job.cell.name.trim_start_matches("sky130_fd_sc_hd__"),
            arc.input,
            arc.output,
            self.depth,
            if self.launch_rise { "rising" } else { "falling" }
        )
    }
}

/// The kit grid's middle slew of an arc, ns.
pub fn middle_slew(job: &Job, arc: usize) -> Result<f64> {
    let arc = &job.cell.arcs[arc];
    let (slews, _) = job.shipped_cell.grid(&arc.output, &arc.input)?;
    slews.get(slews.len() / 2).copied().ok_or_else(|| anyhow!("{}: the slew index of {} -> {} is empty", job.cell.name, arc.input, arc.output))
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

/// What one deck of a chain adds to the chain itself.
pub struct Frame<'a> {
    pub sample: usize,
    pub seed: u64,
    pub switches: Switches,
    /// A frozen die's parameter file, in place of the process draw.
    pub die: Option<&'a Path>,
    /// Model lines built outside the bench, such as the check's own, with
    /// both switches left off here.
    pub models: Option<&'a Models>,
    /// Netlist lines and control lines that print values before the transient.
    pub parameters: String,
    pub prints: String,
    pub printed: Vec<String>,
    /// Control lines run before the transient of run k, such as a switch
    /// changed by `alterparam` and a `reset`.
    pub between: Vec<(usize, String)>,
}

impl Frame<'_> {
    pub fn nominal() -> Frame<'static> {
        Frame {
            sample: 0,
            seed: 1,
            switches: Switches::OFF,
            die: None,
            models: None,
            parameters: String::new(),
            prints: String::new(),
            printed: Vec::new(),
            between: Vec::new(),
        }
    }
}

pub struct Deck {
    pub text: String,
    /// Every value the deck prints.
    pub names: Vec<String>,
    /// Every file the deck reads, for the cache key.
    pub files: Vec<PathBuf>,
}

fn stage_line(job: &Job, chain: &Chain, name: &str, input: &str, output: &str) -> Result<String> {
    instance_line(job, chain.arc, name, input, output)
}

/// Instance line of one copy: supplies by name, the arc's pins on the chain,
/// side inputs on their level nodes and other outputs on nodes of their own.
pub fn instance_line(job: &Job, arc: usize, name: &str, input: &str, output: &str) -> Result<String> {
    instance_line_with(job, arc, name, input, output, &|pin: &str| format!("side_{}", pin.to_ascii_lowercase()))
}

/// An instance line whose side inputs sit on the nodes that `side` names.
pub fn instance_line_with(job: &Job, arc: usize, name: &str, input: &str, output: &str, side: &dyn Fn(&str) -> String) -> Result<String> {
    let arc = &job.cell.arcs[arc];
    let mut line = name.to_string();
    for port in &job.bench.ports {
        let node = if *port == arc.input {
            input.to_string()
        } else if *port == arc.output {
            output.to_string()
        } else if job.bench.supplies.iter().any(|(supply, _)| supply == port) {
            port.clone()
        } else {
            match job.cell.pins.iter().find(|p| &p.name == port).map(|p| p.direction) {
                Some(Direction::Input) => side(port),
                Some(Direction::Output) => format!("{name}_{}", port.to_ascii_lowercase()),
                None => bail!("{}: port {port} is neither a supply nor a pin", job.cell.name),
            }
        };
        write!(line, " {node}")?;
    }
    write!(line, " {}", job.cell.name)?;
    Ok(line)
}

/// Sources that hold every input but the arc's own at its sensitising level.
pub fn side_sources(job: &Job, arc: usize, side: usize) -> Result<String> {
    let cell = job.cell;
    let arc = &cell.arcs[arc];
    let levels = arc.side_states.get(side).ok_or_else(|| anyhow!("{}: arc {} -> {} has no side state {side}", cell.name, arc.input, arc.output))?;
    let mut text = String::new();
    for pin in cell.pins.iter().filter(|p| p.direction == Direction::Input && p.name != arc.input) {
        let high = *levels.get(&pin.name).ok_or_else(|| anyhow!("{}: no side level for {}", cell.name, pin.name))?;
        writeln!(text, "vside_{0} side_{0} 0 {1}", pin.name.to_ascii_lowercase(), bench::rail(job.bench.vdd, high))?;
    }
    Ok(text)
}

/// A deck of one chain: a ramp of `chain.slew` into the driver copy, the
/// counted stages, and one copy as their load.
pub fn deck(job: &Job, chain: &Chain, window: &Window, frame: &Frame) -> Result<Deck> {
    edges_deck(job, &[(chain, window)], frame)
}

/// Prefix of the measures of launching edge `k` of a deck of `count`.
pub fn prefix(k: usize, count: usize) -> String {
    if count == 1 {
        String::new()
    } else {
        format!("e{k}")
    }
}

/// A deck of one chain under each launching edge of `runs`, a transient each
/// in its own window. The ramp moves to the next edge by `alter`, with no
/// `reset`, so the sample's draws hold over every edge. With several edges,
/// edge k's measures take the prefix `e{k}`.
pub fn edges_deck(job: &Job, runs: &[(&Chain, &Window)], frame: &Frame) -> Result<Deck> {
    let (chain, _) = *runs.first().ok_or_else(|| anyhow!("a chain deck without an edge"))?;
    ensure!(chain.depth >= 1, "a chain needs at least one counted stage");
    for (other, _) in runs {
        ensure!(
            other.arc == chain.arc && other.side == chain.side && other.depth == chain.depth && other.slew == chain.slew,
            "the edges of one chain deck must share its arc, side state, depth and slew"
        );
    }
    let cell = job.cell;
    let vdd = job.bench.vdd;
    let inverting = chain.inverting(job)?;

    // ramp of each edge and side levels
    let ramp = |launch_rise: bool| {
        let driver_rise = if inverting { !launch_rise } else { launch_rise };
        let pwl = bench::input_edge(job.shipped, vdd, chain.slew, driver_rise);
        pwl.iter().map(|(t, v)| format!(" {} {v}", seconds(*t))).collect::<String>()
    };
    let inputs = format!("vramp cramp 0 pwl({} )\n", ramp(chain.launch_rise)) + &side_sources(job, chain.arc, chain.side)?;

    // stages
    let mut stages = stage_line(job, chain, DRIVER, "cramp", &node(0))? + "\n";
    for k in 1..=chain.depth {
        writeln!(stages, "{}", stage_line(job, chain, &stage(k), &node(k - 1), &node(k))?)?;
    }
    writeln!(stages, "{}", stage_line(job, chain, LOAD, &node(chain.depth), "cend")?)?;

    // one transient an edge, thresholds of the first counted input and the last output
    let mut transients = Vec::new();
    let mut names = Vec::new();
    for (k, (run, window)) in runs.iter().enumerate() {
        let mut alter: String = frame.between.iter().filter(|(at, _)| *at == k).map(|(_, text)| format!("{}\n", text.trim_end())).collect();
        if k > 0 {
            alter += &format!("alter @vramp[pwl] = [{} ]\n", ramp(run.launch_rise));
        }
        let edges = Edges { input_rise: run.launch_rise, output_rise: run.output_rise(job)?, start: EDGE_START };
        let (text, measured) = transient(job, &prefix(k, runs.len()), window, (&node(0), &node(chain.depth)), &edges, alter)?;
        transients.push(text);
        names.extend(measured);
    }

    let models = match frame.models {
        Some(given) => {
            ensure!(
                frame.switches == Switches::OFF && frame.die.is_none(),
                "a chain deck with its own model lines takes no switches or die file of the bench"
            );
            given.clone()
        }
        None => bench::models(job.bench, frame.switches, frame.die)?,
    };
    let values = BTreeMap::from([
        ("cell", cell.name.clone()),
        ("depth", chain.depth.to_string()),
        ("sample", frame.sample.to_string()),
        ("seed", frame.seed.to_string()),
        ("models", models.text),
        ("netlist", job.bench.netlist.clone()),
        ("temperature", format!("{}", job.bench.temperature)),
        ("supplies", job.bench.supplies_text()),
        ("inputs", inputs),
        ("stages", stages),
        ("parameters", frame.parameters.clone()),
        ("prints", frame.prints.clone()),
        ("transients", transients.join("\n")),
    ]);
    let text = job.bench.template("chain.sp")?.fill(&values)?;
    names.extend(frame.printed.iter().cloned());
    Ok(Deck { text, names, files: models.files })
}

/// The edges of one transient: at the first counted input, at the last
/// output, and the time the measured input edge starts.
pub struct Edges {
    pub input_rise: bool,
    pub output_rise: bool,
    pub start: f64,
}

/// One transient from `first` to `last` at the library's thresholds, with
/// its measures under `prefix`.
pub fn transient(job: &Job, prefix: &str, window: &Window, (first, last): (&str, &str), edges: &Edges, alter: String) -> Result<(String, Vec<String>)> {
    let vdd = job.bench.vdd;
    let thresholds = &job.shipped.thresholds;
    let level = |rise: bool, input: bool| {
        vdd * match (input, rise) {
            (true, true) => thresholds.input_rise,
            (true, false) => thresholds.input_fall,
            (false, true) => thresholds.output_rise,
            (false, false) => thresholds.output_fall,
        }
    };
    let slew_levels = |rise: bool| {
        if rise {
            (thresholds.slew_lower_rise * vdd, thresholds.slew_upper_rise * vdd)
        } else {
            (thresholds.slew_upper_fall * vdd, thresholds.slew_lower_fall * vdd)
        }
    };
    let word = |rise: bool| if rise { "rise" } else { "fall" }.to_string();
    let (input_from, input_to) = slew_levels(edges.input_rise);
    let (output_from, output_to) = slew_levels(edges.output_rise);
    let values = BTreeMap::from([
        ("alter", alter),
        ("prefix", prefix.to_string()),
        ("step", seconds(window.step)),
        ("stop", seconds(window.aligned_stop())),
        ("first", first.to_string()),
        ("last", last.to_string()),
        ("input_level", format!("{}", level(edges.input_rise, true))),
        ("output_level", format!("{}", level(edges.output_rise, false))),
        ("input_edge", word(edges.input_rise)),
        ("output_edge", word(edges.output_rise)),
        ("edge", seconds(edges.start)),
        ("input_from", format!("{input_from}")),
        ("input_to", format!("{input_to}")),
        ("output_from", format!("{output_from}")),
        ("output_to", format!("{output_to}")),
    ]);
    let text = job.bench.template("chain_edge.sp")?.fill(&values)?.trim_end_matches('\n').to_string();
    Ok((text, MEASURES.iter().map(|m| format!("{prefix}{m}")).collect()))
}

// ---------------------------------------------------------------------------
// Measures
// ---------------------------------------------------------------------------

/// One chain run, in seconds and volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measure {
    /// First counted input to last output, at the delay thresholds.
    pub delay: f64,
    /// Time the last output crosses its delay threshold.
    pub arrival: f64,
    pub input_transition: f64,
    pub output_transition: f64,
    /// Last output at the start of the ramp.
    pub start: f64,
}

pub fn read(outcome: &Outcome) -> Result<Measure> {
    read_prefixed(outcome, "")
}

pub fn read_prefixed(outcome: &Outcome, prefix: &str) -> Result<Measure> {
    let get = |name: &str| outcome.get(&format!("{prefix}{name}"));
    Ok(Measure { delay: get("d")?, arrival: get("w")?, input_transition: get("i")?, output_transition: get("s")?, start: get("v")? })
}

/// The last output must start on its rail, and every figure lie inside the run.
pub fn check(measure: &Measure, output_rise: bool, vdd: f64, window: &Window) -> Result<()> {
    check_after(measure, output_rise, vdd, EDGE_START, window)
}

/// As `check`, for a measured input edge that starts at `start`.
pub fn check_after(measure: &Measure, output_rise: bool, vdd: f64, start: f64, window: &Window) -> Result<()> {
    let last = char::Measure { delay: measure.delay, transition: measure.output_transition, start: measure.start };
    char::check_start(&last, output_rise, vdd)?;
    char::check_limits(&last, start, window)?;
    ensure!(
        measure.input_transition > 0.0 && measure.delay > 0.0 && measure.arrival > start && measure.arrival < window.stop,
        "input transition {:.4e} s, delay {:.4e} s and arrival {:.4e} s do not all lie inside the run from {:.4e} to {:.4e} s",
        measure.input_transition,
        measure.delay,
        measure.arrival,
        start,
        window.stop
    );
    Ok(())
}

// ---------------------------------------------------------------------------
// Windows
// ---------------------------------------------------------------------------

/// The pilot's window: a coarse step and a stop that allows every stage PILOT_STAGE.
pub fn pilot_window(job: &Job, chain: &Chain) -> Window {
    let ramp = ramp_length(job.shipped, chain.slew);
    let single = char::pilot_window(job.input_2080(chain.slew), ramp, EDGE_START);
    Window { step: single.step, stop: EDGE_START + ramp + (chain.depth + 2) as f64 * PILOT_STAGE }
}

/// The sample window from a nominal run: the sample step of the faster of the
/// two measured transitions, and a stop past the last output's arrival.
pub fn sample_window(job: &Job, chain: &Chain, nominal: &Measure) -> Window {
    let ramp = ramp_length(job.shipped, chain.slew);
    let step = sample_step(nominal.input_transition, nominal.output_transition);
    let stop = EDGE_START + ramp + WINDOW_SHARE * (nominal.arrival - EDGE_START + nominal.output_transition) + 20e-12;
    Window { step, stop }
}

/// Runs one chain deck and checks its measures.
pub fn run(job: &Job, chain: &Chain, window: &Window, frame: &Frame) -> Result<(Measure, Outcome)> {
    let (mut measures, outcome) = run_edges(job, &[(chain, window)], frame)?;
    Ok((measures.remove(0), outcome))
}

/// Runs one deck of a chain under several launching edges and checks each edge's measures.
pub fn run_edges(job: &Job, runs: &[(&Chain, &Window)], frame: &Frame) -> Result<(Vec<Measure>, Outcome)> {
    let deck = edges_deck(job, runs, frame)?;
    let (chain, _) = runs[0];
    let outcome = job.runner.run(&deck.text, &deck.files, &deck.names).with_context(|| chain.label(job))?;
    let mut measures = Vec::new();
    for (k, (run, window)) in runs.iter().enumerate() {
        let label = || format!("{} sample {}", run.label(job), frame.sample);
        let measure = read_prefixed(&outcome, &prefix(k, runs.len())).with_context(label)?;
        check(&measure, run.output_rise(job)?, job.bench.vdd, window).with_context(label)?;
        measures.push(measure);
    }
    Ok((measures, outcome))
}

/// Runs every (chain, sample) pair of `work` in parallel. Any failure fails
/// the whole, with the count and the first failure in sample order, so no
/// figure is made from fewer samples than planned.
pub fn every_sample<T: Send>(work: &[(usize, usize)], run: impl Fn(usize, usize) -> Result<T> + Sync) -> Result<Vec<((usize, usize), T)>> {
    let results: Vec<((usize, usize), Result<T>)> = work.par_iter().map(|&(c, s)| ((c, s), run(c, s))).collect();
    let mut found = Vec::with_capacity(results.len());
    let mut failures = Vec::new();
    for ((c, s), result) in results {
        match result {
            Ok(value) => found.push(((c, s), value)),
            Err(error) => failures.push((c, s, format!("{error:#}"))),
        }
    }
    if let Some((c, s, first)) = failures.first() {
        bail!("{} of {} chain samples failed; the first, chain {c} sample {s}: {first}", failures.len(), work.len());
    }
    Ok(found)
}

/// The sample window from a pilot run, and the nominal run at that window.
pub fn nominal(job: &Job, chain: &Chain) -> Result<(Measure, Window)> {
    let pilot = pilot_window(job, chain);
    let (coarse, _) = run(job, chain, &pilot, &Frame::nominal()).context("pilot chain run")?;
    let window = sample_window(job, chain, &coarse);
    let (measure, _) = run(job, chain, &window, &Frame::nominal()).context("nominal chain run")?;
    Ok((measure, window))
}

// ---------------------------------------------------------------------------
// Printed values
// ---------------------------------------------------------------------------

/// Lines that print the given `.param` names, as `.csparam` vectors `pr0`, `pr1`...
pub fn parameter_prints(parameters: &[String]) -> (String, String, Vec<String>) {
    let mut netlist = String::new();
    let mut control = String::new();
    let mut names = Vec::new();
    for (k, parameter) in parameters.iter().enumerate() {
        let name = format!("pr{k}");
        let _ = writeln!(netlist, ".csparam {name}={{{parameter}}}");
        let _ = writeln!(control, "print {name}");
        names.push(name);
    }
    (netlist, control, names)
}

/// Lines that print each variable of each counted stage, as `s1m0`, `s1m1`...
pub fn draw_prints(variables: &[Variable], instance: &str, depth: usize) -> Result<(String, Vec<String>)> {
    let mut control = String::new();
    let mut names = Vec::new();
    for k in 1..=depth {
        for (j, variable) in variables.iter().enumerate() {
            let moved = variable.on_instance(instance, &stage(k))?;
            let name = format!("s{k}m{j}");
            writeln!(control, "let {name} = {}\nprint {name}", moved.vector)?;
            names.push(name);
        }
    }
    Ok((control, names))
}

/// The arc a chain runs through: the combinational arc from the cell's named
/// data pin, or its only combinational arc.
pub fn data_arc(cell: &crate::cell::Cell, data: Option<&str>) -> Result<usize> {
    let combinational: Vec<usize> = (0..cell.arcs.len()).filter(|&k| cell.arcs[k].timing_type == TimingType::Combinational).collect();
    let chosen: Vec<usize> = match data {
        Some(pin) => combinational.into_iter().filter(|&k| cell.arcs[k].input == pin).collect(),
        None => combinational,
    };
    match chosen[..] {
        [one] => Ok(one),
        [] => bail!("{}: no combinational arc{} for a chain", cell.name, data.map(|d| format!(" from {d}")).unwrap_or_default()),
        _ => bail!("{}: {} combinational arcs, so the cell list must name the chain's data pin", cell.name, chosen.len()),
    }
}
