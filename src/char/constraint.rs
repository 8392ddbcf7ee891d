// ---------------------------------------------------------------------------
// constraint.rs : latch setup, hold and pulse width by bisection
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Context, Result};
use rayon::prelude::*;

use super::{interpolate, table_value, Bars, CellResult, Job, Miss, Table};
use crate::bench::{frame, ramp, ramp_length, Block, Frame, Pwl, Window, EDGE_START, LATCH_SETTLE};
use crate::deck::seconds;
use crate::kit::shipped::ShippedTable;

// ---------------------------------------------------------------------------
// Search settings
// ---------------------------------------------------------------------------

/// Halvings of every search after its two ends.
pub const HALVINGS: usize = 14;
/// Largest step as a share of the smaller of the input and output 20-80% times.
/// A pass or fail needs less than a delay does, so this is coarser than the
/// tables' step; `epav steprule` holds it to theirs at every table's middle.
pub const STEP_SHARE: f64 = 0.05;
/// Offset past the sum of both ramps and the delay at which the latch is taken as relaxed.
pub const RELAXED_MARGIN: f64 = 0.5e-9;
/// Time after the last edge for Q to settle, besides twice its delay.
pub const SETTLE: f64 = 0.5e-9;
/// A start or stored level must lie within this share of the swing from its rail.
pub const RAIL_SHARE: f64 = 0.1;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Setup,
    Hold,
    Pulse,
}

impl Kind {
    /// The kind of a Liberty timing_type, for the latch's own constraint types.
    pub fn of(timing_type: &str) -> Option<Kind> {
        [Kind::Setup, Kind::Hold, Kind::Pulse].into_iter().find(|kind| kind.timing_type() == timing_type)
    }

    /// Liberty timing_type for a latch that is transparent while its enable is high.
    pub fn timing_type(self) -> &'static str {
        match self {
            Kind::Setup => "setup_falling",
            Kind::Hold => "hold_falling",
            Kind::Pulse => "min_pulse_width",
        }
    }
}

/// One constraint timing group. Tables are indexed by related pin transition,
/// then constrained pin transition; a pulse width table has one row.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintTables {
    pub pin: String,
    pub related_pin: String,
    pub kind: Kind,
    pub rise: Option<Table>,
    pub fall: Option<Table>,
    pub degrade_pct: f64,
}

/// Figures of the specification and of the shipped timing groups.
#[derive(Clone, Copy, Debug)]
pub struct Rules {
    pub halvings: usize,
    pub hold_glitch_pct: f64,
}

// ---------------------------------------------------------------------------
// Bisection
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Stage {
    Relaxed,
    Low,
    Halving(usize),
}

/// The least passing offset found, and the width of its last bracket.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub value: f64,
    pub resolution: f64,
}

/// Verdicts of one batch: per search, pass or fail, or the reason it has none.
pub type Verdicts = Vec<Result<bool, String>>;

/// Least passing offset of every search at once. The relaxed (high) ends run
/// first and must pass, the low ends next and must fail, then each bracket is
/// halved a fixed number of times and its passing end kept. `judge` gets one
/// offset per search, None where the search has already ended.
pub fn bisect(
    ranges: &[(f64, f64)],
    halvings: usize,
    judge: &mut dyn FnMut(Stage, &[Option<f64>]) -> Result<Verdicts>,
) -> Vec<Result<Found, String>> {
    let mut state: Vec<Result<(f64, f64), String>> = ranges
        .iter()
        .map(|&(low, high)| {
            if low.is_finite() && high.is_finite() && low < high {
                Ok((low, high))
            } else {
                Err(format!("search range [{low:e}, {high:e}] s is empty"))
            }
        })
        .collect();

    let mut round = |state: &mut Vec<Result<(f64, f64), String>>, stage: Stage| {
        let offsets: Vec<Option<f64>> = state
            .iter()
            .map(|s| {
                s.as_ref().ok().map(|&(low, high)| match stage {
                    Stage::Relaxed => high,
                    Stage::Low => low,
                    Stage::Halving(_) => 0.5 * (low + high),
                })
            })
            .collect();
        let verdicts = match judge(stage, &offsets) {
            Ok(v) if v.len() == offsets.len() => v,
            Ok(v) => vec![Err(format!("{} verdicts for {} searches", v.len(), offsets.len())); offsets.len()],
            Err(error) => vec![Err(format!("{error:#}")); offsets.len()],
        };
        for ((entry, offset), verdict) in state.iter_mut().zip(&offsets).zip(verdicts) {
            let (Ok((low, high)), Some(offset)) = (entry.clone(), *offset) else { continue };
            *entry = match (stage, verdict) {
                (_, Err(reason)) => Err(reason),
                (Stage::Relaxed, Ok(true)) | (Stage::Low, Ok(false)) => Ok((low, high)),
                (Stage::Relaxed, Ok(false)) => Err(format!(
                    "the relaxed end at {:.4} ns fails, so the search range does not bracket the boundary",
                    high * 1e9
                )),
                (Stage::Low, Ok(true)) => Err(format!(
                    "the low end at {:.4} ns passes, so the search range does not bracket the boundary",
                    low * 1e9
                )),
                (Stage::Halving(_), Ok(true)) => Ok((low, offset)),
                (Stage::Halving(_), Ok(false)) => Ok((offset, high)),
            };
        }
    };

    round(&mut state, Stage::Relaxed);
    round(&mut state, Stage::Low);
    for k in 0..halvings {
        round(&mut state, Stage::Halving(k));
    }
    state.into_iter().map(|s| s.map(|(low, high)| Found { value: high, resolution: high - low })).collect()
}

// ---------------------------------------------------------------------------
// Searches
// ---------------------------------------------------------------------------

/// One point of one table: the offset is a setup or hold time, or a pulse width.
#[derive(Clone, Debug, PartialEq)]
pub struct Search {
    pub kind: Kind,
    /// Edge of the constrained pin for setup and hold, of the output for pulse width.
    pub rise: bool,
    /// Row and column of the table, in library units.
    pub related_slew: f64,
    pub constrained_slew: f64,
    /// Nominal delay and output transition at this point, in seconds, from the cell's tables.
    pub delay: f64,
    pub transition: f64,
    pub low: f64,
    pub high: f64,
}

/// Search range: from minus the sum of both ramps and the delay up to a relaxed
/// offset. A pulse starts from zero width, which peaks at half the swing.
pub fn range(kind: Kind, related_ramp: f64, constrained_ramp: f64, delay: f64) -> (f64, f64) {
    match kind {
        Kind::Setup | Kind::Hold => {
            let span = related_ramp + constrained_ramp + delay;
            (-span, span + RELAXED_MARGIN)
        }
        Kind::Pulse => (0.0, related_ramp + delay + RELAXED_MARGIN),
    }
}

/// Time at which a waveform first crosses `level` in the given direction.
pub fn crossing(wave: &[(f64, f64)], level: f64, rise: bool) -> Result<f64> {
    for pair in wave.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        let crosses = if rise { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        if crosses {
            return Ok(t0 + (level - v0) / (v1 - v0) * (t1 - t0));
        }
    }
    bail!("waveform never crosses {level} V {}", if rise { "rising" } else { "falling" })
}

/// Value of a PWL held flat before its first and after its last point.
fn value_at(wave: &[(f64, f64)], time: f64) -> f64 {
    let first = wave[0];
    let last = wave[wave.len() - 1];
    if time <= first.0 {
        return first.1;
    }
    if time >= last.0 {
        return last.1;
    }
    for pair in wave.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        if time <= t1 {
            return if t1 > t0 { v0 + (time - t0) / (t1 - t0) * (v1 - v0) } else { v1 };
        }
    }
    last.1
}

/// A high pulse from a rising and a falling ramp. Where the ramps overlap the
/// pulse is cut at their meeting point, so a pulse narrower than its ramps
/// does not reach the rail.
pub fn pulse(rising: &[(f64, f64)], falling: &[(f64, f64)]) -> Pwl {
    let mut times: Vec<f64> = rising.iter().chain(falling).map(|p| p.0).collect();
    times.sort_by(f64::total_cmp);
    times.dedup_by(|a, b| (*a - *b).abs() < 1e-16);
    let gap = |t: f64| value_at(rising, t) - value_at(falling, t);
    let mut all = times.clone();
    for pair in times.windows(2) {
        let (g0, g1) = (gap(pair[0]), gap(pair[1]));
        if g0 * g1 < 0.0 {
            all.push(pair[0] + g0 / (g0 - g1) * (pair[1] - pair[0]));
        }
    }
    all.sort_by(f64::total_cmp);
    all.dedup_by(|a, b| (*a - *b).abs() < 1e-16);
    all.into_iter().map(|t| (t, value_at(rising, t).min(value_at(falling, t)))).collect()
}

/// Waveforms and times of one run.
#[derive(Clone, Debug, PartialEq)]
pub struct Stimulus {
    pub waves: BTreeMap<String, Pwl>,
    /// Start of the measured edges, where Q must still sit at its old rail.
    pub edge: f64,
    /// Threshold crossing of the reference edge: the data edge, or the pulse's rising edge.
    pub reference: f64,
    /// Last ramp's end.
    pub last: f64,
}

/// Pins and levels the stimulus needs.
pub struct Pins<'a> {
    pub data: &'a str,
    pub enable: &'a str,
    pub vdd: f64,
    pub input_rise: f64,
    pub input_fall: f64,
}

/// Setup and hold: enable high with the old data from time zero, so Q starts
/// at the old level; the data edge and the enable's fall are placed `offset`
/// apart at their thresholds. Pulse width: the old value is written and held,
/// the data changes, then the enable pulses high for `offset`.
pub fn stimulus(job: &Job, pins: &Pins, search: &Search, offset: f64) -> Result<Stimulus> {
    let shipped = job.shipped;
    let vdd = pins.vdd;
    let old = if search.rise { 0.0 } else { vdd };
    let threshold = |rise: bool| if rise { pins.input_rise } else { pins.input_fall } * vdd;
    let edge_at = |slew: f64, rise: bool| -> Result<f64> { crossing(&ramp(shipped, vdd, slew, 0.0, rise), threshold(rise), rise) };
    let fastest = job.fastest()?;

    match search.kind {
        Kind::Setup | Kind::Hold => {
            let data_crossing = edge_at(search.constrained_slew, search.rise)?;
            let enable_crossing = edge_at(search.related_slew, false)?;
            // enable crossing at zero, data crossing before it (setup) or after it (hold)
            let data_at = if search.kind == Kind::Setup { -offset } else { offset };
            let shift = EDGE_START - (data_at - data_crossing).min(-enable_crossing);
            let data_start = data_at - data_crossing + shift;
            let enable_start = -enable_crossing + shift;
            let mut data = vec![(0.0, old)];
            data.extend(ramp(shipped, vdd, search.constrained_slew, data_start, search.rise));
            let mut enable = vec![(0.0, vdd)];
            enable.extend(ramp(shipped, vdd, search.related_slew, enable_start, false));
            let last = (data_start + ramp_length(shipped, search.constrained_slew))
                .max(enable_start + ramp_length(shipped, search.related_slew));
            Ok(Stimulus {
                waves: BTreeMap::from([(pins.data.to_string(), data), (pins.enable.to_string(), enable)]),
                edge: EDGE_START,
                reference: data_at + shift,
                last,
            })
        }
        Kind::Pulse => {
            let fast = ramp_length(shipped, fastest);
            let change = EDGE_START + fast + LATCH_SETTLE;
            let start = change + fast + LATCH_SETTLE;
            let rising = ramp(shipped, vdd, search.related_slew, start, true);
            let rise_at = start + edge_at(search.related_slew, true)?;
            let fall_start = rise_at + offset - edge_at(search.related_slew, false)?;
            let falling = ramp(shipped, vdd, search.related_slew, fall_start, false);
            let mut enable = vec![(0.0, vdd)];
            enable.extend(ramp(shipped, vdd, fastest, EDGE_START, false));
            let high = pulse(&rising, &falling);
            let last = high.last().map(|p| p.0).ok_or_else(|| anyhow!("empty pulse"))?;
            enable.extend(high);
            let mut data = vec![(0.0, old)];
            data.extend(ramp(shipped, vdd, fastest, change, search.rise));
            Ok(Stimulus {
                waves: BTreeMap::from([(pins.data.to_string(), data), (pins.enable.to_string(), enable)]),
                edge: start,
                reference: rise_at,
                last,
            })
        }
    }
}

// ---------------------------------------------------------------------------
// Verdicts
// ---------------------------------------------------------------------------

/// Q's levels in one run, in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub start: f64,
    pub settled: f64,
    /// Q at the degraded time (capture) or its furthest move toward the new level (glitch).
    pub probe: Option<f64>,
}

fn near_rail(volts: f64, high: bool, vdd: f64) -> bool {
    let distance = if high { vdd - volts } else { volts };
    distance <= RAIL_SHARE * vdd
}

/// Q must sit within 10% of its old rail before the edges.
pub fn check_start(start: f64, new_high: bool, vdd: f64) -> Result<()> {
    if !start.is_finite() || !near_rail(start, !new_high, vdd) {
        bail!("Q at {start:.3} V before the edges, not within 10% of its old rail");
    }
    Ok(())
}

/// Whether Q started at its old rail, and pass or fail. Setup and pulse width
/// pass when Q has crossed its output threshold by the degraded time and has
/// stored the new level; hold passes when Q moved less than the glitch share.
pub fn judge(kind: Kind, new_high: bool, reading: &Reading, vdd: f64, output_level: f64, glitch_pct: f64) -> Result<bool> {
    check_start(reading.start, new_high, vdd)?;
    if !reading.settled.is_finite() {
        bail!("Q not measured at the end of the run");
    }
    match kind {
        Kind::Setup | Kind::Pulse => {
            let probe = reading.probe.ok_or_else(|| anyhow!("no reading at the degraded time"))?;
            if !probe.is_finite() {
                bail!("Q not measured at the degraded time");
            }
            let crossed = if new_high { probe >= output_level } else { probe <= output_level };
            Ok(crossed && near_rail(reading.settled, new_high, vdd))
        }
        Kind::Hold => {
            let extreme = reading.probe.ok_or_else(|| anyhow!("no extreme of Q"))?;
            if !extreme.is_finite() {
                bail!("Q's extreme not measured");
            }
            let moved = if new_high { extreme } else { vdd - extreme };
            Ok(moved < glitch_pct / 100.0 * vdd)
        }
    }
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

/// The figures that lie within `margin` of the bar of a table value:
/// (foot, top], where the bar is taken at the figure itself, in the units of
/// `model` with `floor` the bar's absolute part in the same units.
pub fn band(model: f64, pct: f64, floor: f64, margin: f64) -> (f64, f64) {
    let bar = |figure: f64| (pct / 100.0 * figure.abs()).max(floor);
    let (mut foot, mut top) = (model, model);
    for _ in 0..60 {
        foot = model - margin * bar(foot);
        top = model + margin * bar(top);
    }
    (foot, top)
}

/// Stop time 0.3 of a step past a whole number of steps. Latch runs whose stop
/// fell on a whole or a half step failed now and then with "timestep too
/// small" at the stop itself, after every measurement, and the same runs
/// stopped 0.3 of a step past ran clean.
pub fn past_stop(step: f64, stop: f64) -> f64 {
    Window { step, stop }.aligned_stop() + PAST_STOP * step
}

/// Share of a step by which a latch run stops past a whole number of steps.
pub const PAST_STOP: f64 = 0.3;

/// What a group of searches shares: the cell's pins, the load and the rules.
pub struct Testbench<'a> {
    pub job: &'a Job<'a>,
    pub pins: Pins<'a>,
    pub output: &'a str,
    /// Load on Q in library units.
    pub load: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub degrade_pct: f64,
    pub rules: Rules,
    /// Largest step as a share of the smaller 20-80% time.
    pub step_share: f64,
}

impl Testbench<'_> {
    /// The smaller of the searched inputs' and the output's 20-80% times.
    fn shortest(&self, search: &Search) -> f64 {
        let library = |slew: f64| self.job.input_2080(slew);
        let inputs = match search.kind {
            Kind::Setup | Kind::Hold => library(search.related_slew).min(library(search.constrained_slew)),
            Kind::Pulse => library(search.related_slew),
        };
        inputs.min(search.transition)
    }

    fn step(&self, search: &Search) -> f64 {
        self.step_share * self.shortest(search)
    }

    fn output_level(&self, search: &Search) -> f64 {
        let new_high = self.new_high(search);
        let share = if new_high { self.output_rise } else { self.output_fall };
        share * self.pins.vdd
    }

    /// The level Q moves toward: the data edge's for setup and hold, the output edge's for pulse width.
    fn new_high(&self, search: &Search) -> bool {
        search.rise
    }

    /// One block of a deck and the names it prints.
    fn block(&self, index: usize, search: &Search, offset: f64, stage: Stage, delay: Option<f64>) -> Result<Block> {
        let stimulus = stimulus(self.job, &self.pins, search, offset)?;
        let step = self.step(search);
        let settle = SETTLE + 2.0 * (search.delay + search.transition);
        let degraded = delay.map(|d| stimulus.reference + (1.0 + self.degrade_pct / 100.0) * d);
        let end = degraded.map_or(stimulus.last, |t| t.max(stimulus.last)) + settle;
        let stop = past_stop(step, end);
        let point = format!("p{index}");
        let new_high = self.new_high(search);
        let edge_word = |rise: bool| if rise { "rise" } else { "fall" }.to_string();
        let label = format!(
            "{} {} related {} constrained {} offset {:.6e} {:?}",
            search.kind.timing_type(),
            edge_word(search.rise),
            search.related_slew,
            search.constrained_slew,
            offset,
            stage
        );
        let mut fields = BTreeMap::from([
            ("point", point.clone()),
            ("label", label),
            ("step", seconds(step)),
            ("stop", seconds(stop)),
            ("output", self.output.to_string()),
            ("edge", seconds(stimulus.edge)),
            ("settled", seconds(stop - step)),
        ]);
        let (template, suffixes): (&'static str, &[&str]) = match (search.kind, stage) {
            (Kind::Hold, _) => {
                fields.insert("extreme", if new_high { "max" } else { "min" }.to_string());
                ("glitch.sp", &["v", "x", "e"])
            }
            (_, Stage::Relaxed) => {
                let (reference, reference_rise) = match search.kind {
                    Kind::Pulse => (self.pins.enable, true),
                    _ => (self.pins.data, search.rise),
                };
                let level = if reference_rise { self.pins.input_rise } else { self.pins.input_fall } * self.pins.vdd;
                fields.insert("reference", reference.to_string());
                fields.insert("reference_level", format!("{level}"));
                fields.insert("reference_edge", edge_word(reference_rise));
                fields.insert("output_level", format!("{}", self.output_level(search)));
                fields.insert("output_edge", edge_word(new_high));
                ("relaxed.sp", &["d", "v", "e"])
            }
            _ => {
                let degraded = degraded.ok_or_else(|| anyhow!("no relaxed delay for the degraded time"))?;
                fields.insert("degraded", seconds(degraded));
                ("capture.sp", &["v", "a", "e"])
            }
        };
        let names = suffixes.iter().map(|s| format!("{point}{s}")).collect();
        Ok(Block { waves: stimulus.waves, load: self.load, template, fields, names })
    }

    /// Runs one batch of offsets as one deck and judges each. Relaxed runs of
    /// setup and pulse width also return Q's delay.
    fn run(&self, title: &str, searches: &[Search], offsets: &[Option<f64>], stage: Stage, delays: &[Option<f64>]) -> Result<(Verdicts, Vec<Option<f64>>)> {
        let mut blocks = Vec::new();
        let mut members = Vec::new();
        for (k, (search, offset)) in searches.iter().zip(offsets).enumerate() {
            if let Some(offset) = offset {
                blocks.push(self.block(blocks.len(), search, *offset, stage, delays[k])?);
                members.push(k);
            }
        }
        let mut verdicts: Verdicts = vec![Err("not run".to_string()); searches.len()];
        let mut measured = vec![None; searches.len()];
        if blocks.is_empty() {
            return Ok((verdicts, measured));
        }
        let job = self.job;
        let mut deck = frame(job.bench, &crate::cell::dut(job.cell), job.shipped, &blocks, &Frame::nominal(job.bench, job.seed)?)?;
        deck.text = deck.text.replacen("sample 0", &format!("sample 0 {title} {stage:?}"), 1);
        let outcome = job.runner.run(&deck.text, &job.bench.files, &deck.names).with_context(|| format!("{} {title}", job.cell.name))?;
        for (index, &k) in members.iter().enumerate() {
            let search = &searches[k];
            let get = |suffix: &str| outcome.get(&format!("p{index}{suffix}"));
            let verdict = (|| -> Result<bool> {
                let relaxed_capture = stage == Stage::Relaxed && search.kind != Kind::Hold;
                let probe = match (search.kind, relaxed_capture) {
                    (Kind::Hold, _) => Some(get("x")?),
                    (_, true) => None,
                    (_, false) => Some(get("a")?),
                };
                let reading = Reading { start: get("v")?, settled: get("e")?, probe };
                if relaxed_capture && outcome.errors.is_empty() && get("d").is_err() {
                    // Q never crossed in a run that otherwise measured: the relaxed end fails
                    check_start(reading.start, self.new_high(search), self.pins.vdd)?;
                    return Ok(false);
                }
                let delay = if relaxed_capture { Some(get("d")?) } else { None };
                if let Some(delay) = delay {
                    if !(delay.is_finite() && delay > 0.0) {
                        bail!("relaxed delay {delay:e} s is not positive");
                    }
                    measured[k] = Some(delay);
                    // the relaxed run defines the delay, so only its start and stored level are judged
                    let stored = Reading { probe: Some(if self.new_high(search) { self.pins.vdd } else { 0.0 }), ..reading };
                    return judge(search.kind, self.new_high(search), &stored, self.pins.vdd, self.output_level(search), self.rules.hold_glitch_pct);
                }
                judge(search.kind, self.new_high(search), &reading, self.pins.vdd, self.output_level(search), self.rules.hold_glitch_pct)
            })();
            verdicts[k] = verdict.map_err(|e| format!("{e:#}"));
        }
        Ok((verdicts, measured))
    }

    /// Each search's verdicts at the top and at the foot of its band, one deck
    /// for both. Setup and pulse width first run their relaxed end, as a search
    /// does, for Q's delay that the degraded time is taken from.
    pub fn band(&self, title: &str, searches: &[Search], bands: &[(f64, f64)]) -> Vec<Result<(bool, bool), String>> {
        let mut results: Vec<Result<(bool, bool), String>> = vec![Err("not run".to_string()); searches.len()];
        let relaxed: Vec<Option<f64>> = searches.iter().map(|s| (s.kind != Kind::Hold).then_some(s.high)).collect();
        let mut delays = vec![None; searches.len()];
        let mut open = vec![true; searches.len()];
        if relaxed.iter().any(Option::is_some) {
            match self.run(title, searches, &relaxed, Stage::Relaxed, &delays) {
                Ok((verdicts, measured)) => {
                    for (k, verdict) in verdicts.into_iter().enumerate().filter(|(k, _)| relaxed[*k].is_some()) {
                        match verdict {
                            Ok(true) => {}
                            Ok(false) => {
                                results[k] = Err(format!("the relaxed end at {:.4} ns fails", searches[k].high * 1e9));
                                open[k] = false;
                            }
                            Err(reason) => {
                                results[k] = Err(reason);
                                open[k] = false;
                            }
                        }
                    }
                    delays = measured;
                }
                Err(error) => return vec![Err(format!("{error:#}")); searches.len()],
            }
        }

        // top and foot of every open band in one deck
        let mut doubled = Vec::new();
        let mut offsets = Vec::new();
        let mut doubled_delays = Vec::new();
        for (k, search) in searches.iter().enumerate().filter(|(k, _)| open[*k]) {
            let (foot, top) = bands[k];
            for offset in [top.min(search.high), foot.max(search.low)] {
                doubled.push(search.clone());
                offsets.push(Some(offset));
                doubled_delays.push(delays[k]);
            }
        }
        if doubled.is_empty() {
            return results;
        }
        let verdicts = match self.run(title, &doubled, &offsets, Stage::Halving(0), &doubled_delays) {
            Ok((verdicts, _)) => verdicts,
            Err(error) => vec![Err(format!("{error:#}")); doubled.len()],
        };
        let mut pairs = verdicts.chunks(2);
        for k in (0..searches.len()).filter(|&k| open[k]) {
            let pair = pairs.next().expect("two verdicts a band");
            results[k] = match (&pair[0], &pair[1]) {
                (Ok(top), Ok(foot)) => Ok((*top, *foot)),
                (Err(reason), _) | (_, Err(reason)) => Err(reason.clone()),
            };
        }
        results
    }

    /// Bisection of one group of searches, one deck a stage.
    pub fn search(&self, title: &str, searches: &[Search]) -> Vec<(Result<Found, String>, Option<f64>)> {
        let ranges: Vec<(f64, f64)> = searches.iter().map(|s| (s.low, s.high)).collect();
        let mut delays: Vec<Option<f64>> = vec![None; searches.len()];
        let found = bisect(&ranges, self.rules.halvings, &mut |stage, offsets| {
            let (verdicts, measured) = self.run(title, searches, offsets, stage, &delays)?;
            if stage == Stage::Relaxed {
                delays = measured;
            }
            Ok(verdicts)
        });
        found.into_iter().zip(delays).collect()
    }
}

// ---------------------------------------------------------------------------
// Latch constraints of one cell
// ---------------------------------------------------------------------------

/// Every searched point with its outcome, for the report.
#[derive(Clone, Debug)]
pub struct Point {
    pub search: Search,
    pub found: Result<Found, String>,
    pub relaxed_delay: Option<f64>,
}

impl Point {
    /// Kind, edge, related and constrained slews (library units), range, figure and
    /// last bracket (ps), relaxed delay (ps), or the fault.
    pub fn line(&self) -> String {
        let search = &self.search;
        let head = format!(
            "{}\t{}\t{}\t{}\t{:.3}\t{:.3}",
            search.kind.timing_type(),
            if search.rise { "rise" } else { "fall" },
            search.related_slew,
            search.constrained_slew,
            search.low * 1e12,
            search.high * 1e12
        );
        let delay = self.relaxed_delay.map_or("-".to_string(), |d| format!("{:.3}", d * 1e12));
        match &self.found {
            Ok(found) => format!("{head}\t{:.3}\t{:.4}\t{delay}", found.value * 1e12, found.resolution * 1e12),
            Err(reason) => format!("{head}\t-\t-\t{delay}\t{reason}"),
        }
    }
}

pub struct Outcome {
    pub tables: Vec<ConstraintTables>,
    pub misses: Vec<Miss>,
    pub notes: Vec<String>,
    pub points: Vec<Point>,
}

/// The shipped group's table of this edge, with its axes checked.
fn shipped_table<'a>(job: &'a Job, pin: &str, related: &str, kind: Kind, table: &str) -> Result<Option<(&'a ShippedTable, f64)>> {
    let timing = job
        .shipped_cell
        .timings
        .iter()
        .find(|t| t.pin == pin && t.related_pin.split_whitespace().any(|r| r == related) && t.timing_type == kind.timing_type())
        .ok_or_else(|| anyhow!("{}: the kit ships no {} of {pin} against {related} to take its grid from", job.cell.name, kind.timing_type()))?;
    let Some(shipped) = timing.tables.get(table) else {
        return Ok(None);
    };
    let expected: &[&str] = match kind {
        Kind::Pulse => &["related_pin_transition"],
        _ => &["related_pin_transition", "constrained_pin_transition"],
    };
    if shipped.variables != expected {
        bail!("{}: {} {table} is indexed by {:?}, expected {expected:?}", job.cell.name, kind.timing_type(), shipped.variables);
    }
    let degrade = timing
        .violation_delay_degrade_pct
        .ok_or_else(|| anyhow!("{}: {} has no violation_delay_degrade_pct", job.cell.name, kind.timing_type()))?;
    Ok(Some((shipped, degrade)))
}

/// One search at a table point. `nominal` gives Q's delay (true) or transition
/// (false) in library units at a slew, from the cell's own tables.
fn search_at(job: &Job, kind: Kind, edge: bool, related_slew: f64, constrained_slew: f64, nominal: &dyn Fn(bool, f64) -> Result<f64>) -> Result<Search> {
    let seconds_of = |library: f64| library * job.shipped.time_unit_ns * 1e-9;
    let slew = if kind == Kind::Pulse { related_slew } else { constrained_slew };
    let delay = seconds_of(nominal(true, slew)?);
    let transition = seconds_of(nominal(false, slew)?);
    let (low, high) = range(kind, ramp_length(job.shipped, related_slew), ramp_length(job.shipped, constrained_slew), delay);
    Ok(Search { kind, rise: edge, related_slew, constrained_slew, delay, transition, low, high })
}

fn arc_table<'a>(nominal: &'a CellResult, input: &str, rise: bool, delay: bool) -> Result<&'a Table> {
    let arc = nominal
        .arcs
        .iter()
        .find(|a| a.arc.input == input)
        .ok_or_else(|| anyhow!("{}: no characterised arc from {input}", nominal.cell.name))?;
    Ok(match (delay, rise) {
        (true, true) => &arc.cell_rise,
        (true, false) => &arc.cell_fall,
        (false, true) => &arc.rise_transition,
        (false, false) => &arc.fall_transition,
    })
}

/// One constraint table: its timing group, the output edges whose wider
/// figure it holds (both for a pulse width) and its grid, which starts as
/// the kit's and gains points where a cell centre or an edge midpoint misses
/// interpolation.
struct Plan {
    kind: Kind,
    pin: String,
    related: String,
    table: &'static str,
    degrade: f64,
    edges: Vec<bool>,
    kit: (usize, usize),
    related_grid: Vec<f64>,
    /// A pulse width has the fastest slew alone here, and is never split on it.
    constrained_grid: Vec<f64>,
}

impl Plan {
    fn pulse(&self) -> bool {
        self.kind == Kind::Pulse
    }

    /// A point of the table as the reports give it.
    fn label(&self, related: f64, constrained: f64) -> String {
        if self.pulse() {
            format!("related {related}")
        } else {
            format!("related {related} constrained {constrained}")
        }
    }

    /// Centre of every grid cell, with its row and column.
    fn centres(&self) -> Vec<(usize, usize, f64, f64)> {
        let mut centres = Vec::new();
        for i in 0..self.related_grid.len() - 1 {
            let related = 0.5 * (self.related_grid[i] + self.related_grid[i + 1]);
            if self.pulse() {
                centres.push((i, 0, related, self.constrained_grid[0]));
                continue;
            }
            for j in 0..self.constrained_grid.len() - 1 {
                centres.push((i, j, related, 0.5 * (self.constrained_grid[j] + self.constrained_grid[j + 1])));
            }
        }
        centres
    }

    /// Every point that refinement tests: the centre of each grid cell and,
    /// on a 2-D table, the midpoint of each edge of the grid, outer and
    /// inner. A pulse width's centres are the midpoints of its one row.
    fn spots(&self) -> Vec<Spot> {
        let (r, c) = (&self.related_grid, &self.constrained_grid);
        let mut spots: Vec<Spot> = self
            .centres()
            .into_iter()
            .map(|(i, j, related, constrained)| {
                let high = if self.pulse() { c[0] } else { c[j + 1] };
                Spot::new(Shape::Centre(i, j), related, constrained, (r[i], r[i + 1]), (c[j], high))
            })
            .collect();
        if self.pulse() {
            return spots;
        }
        for i in 0..r.len() - 1 {
            for (j, &line) in c.iter().enumerate() {
                spots.push(Spot::new(Shape::Related(i, j), 0.5 * (r[i] + r[i + 1]), line, (r[i], r[i + 1]), (line, line)));
            }
        }
        for (i, &line) in r.iter().enumerate() {
            for j in 0..c.len() - 1 {
                spots.push(Spot::new(Shape::Constrained(i, j), line, 0.5 * (c[j] + c[j + 1]), (line, line), (c[j], c[j + 1])));
            }
        }
        spots
    }
}

/// What a tested point is on its grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Shape {
    /// Centre of cell (i, j).
    Centre(usize, usize),
    /// Midpoint of related interval i on constrained grid line j.
    Related(usize, usize),
    /// Midpoint of constrained interval j on related grid line i.
    Constrained(usize, usize),
}

impl Shape {
    fn word(self) -> &'static str {
        match self {
            Shape::Centre(..) => "centre",
            _ => "edge midpoint",
        }
    }
}

/// A point that refinement tests, keyed by itself and the grid values that
/// bound its interpolation, so a verdict stands while those stay on the grid.
#[derive(Clone, Debug, PartialEq)]
struct Spot {
    shape: Shape,
    related: f64,
    constrained: f64,
    key: String,
}

impl Spot {
    fn new(shape: Shape, related: f64, constrained: f64, across: (f64, f64), along: (f64, f64)) -> Spot {
        let key = format!("{} [{}, {}] [{}, {}]", point_key(related, constrained), across.0, across.1, along.0, along.1);
        Spot { shape, related, constrained, key }
    }
}

/// Intervals to split, related then constrained, from the points that missed:
/// an edge midpoint splits the interval it lies in; a centre splits both of
/// its cell's intervals when no edge of the cell missed, and a pulse width's
/// centre its one interval.
fn splits(missed: &[Spot], pulse: bool) -> (BTreeSet<usize>, BTreeSet<usize>) {
    let (mut related, mut constrained) = (BTreeSet::new(), BTreeSet::new());
    let shapes: Vec<Shape> = missed.iter().map(|s| s.shape).collect();
    for &shape in &shapes {
        match shape {
            Shape::Related(i, _) => {
                related.insert(i);
            }
            Shape::Constrained(_, j) => {
                constrained.insert(j);
            }
            Shape::Centre(i, _) if pulse => {
                related.insert(i);
            }
            Shape::Centre(i, j) => {
                let edges = [Shape::Related(i, j), Shape::Related(i, j + 1), Shape::Constrained(i, j), Shape::Constrained(i + 1, j)];
                if !edges.iter().any(|e| shapes.contains(e)) {
                    related.insert(i);
                    constrained.insert(j);
                }
            }
        }
    }
    (related, constrained)
}

fn point_key(related: f64, constrained: f64) -> String {
    format!("{related:.9e}:{constrained:.9e}")
}

/// Every search run, by table, output edge and point.
type Store = BTreeMap<(usize, bool, String), Point>;

/// One point of a plan's table for one output edge, with Q's delay and
/// transition there from the cell's characterised arc.
fn plan_search(job: &Job, nominal: &CellResult, load: f64, plan: &Plan, edge: bool, related: f64, constrained: f64) -> Result<Search> {
    let estimate = |delay: bool, slew: f64| interpolate(arc_table(nominal, &plan.pin, edge, delay)?, slew, load);
    search_at(job, plan.kind, edge, related, constrained, &estimate)
}

/// Searches the points not yet in the store, one bisection for each table and
/// output edge, all of them in parallel.
fn search_points(job: &Job, nominal: &CellResult, rules: Rules, load: f64, plans: &[Plan], wanted: &[(usize, f64, f64)], round: usize, store: &mut Store) -> Result<()> {
    let mut batches: BTreeMap<(usize, bool), Vec<Search>> = BTreeMap::new();
    for &(p, related, constrained) in wanted {
        let plan = &plans[p];
        for &edge in &plan.edges {
            let key = (p, edge, point_key(related, constrained));
            let batch = batches.entry((p, edge)).or_default();
            if store.contains_key(&key) || batch.iter().any(|s| s.related_slew == related && s.constrained_slew == constrained) {
                continue;
            }
            batch.push(plan_search(job, nominal, load, plan, edge, related, constrained)?);
        }
    }
    batches.retain(|_, searches| !searches.is_empty());
    let batches: Vec<((usize, bool), Vec<Search>)> = batches.into_iter().collect();
    let found: Vec<Vec<(Result<Found, String>, Option<f64>)>> = batches
        .par_iter()
        .map(|((p, edge), searches)| {
            let plan = &plans[*p];
            let bench = testbench(job, plan.degrade, rules, STEP_SHARE)?;
            let title = format!("{} {} {} round {round}", plan.kind.timing_type(), plan.table, if *edge { "rise" } else { "fall" });
            Ok(bench.search(&title, searches))
        })
        .collect::<Result<_>>()?;
    for (((p, edge), searches), results) in batches.into_iter().zip(found) {
        for (search, (found, relaxed_delay)) in searches.into_iter().zip(results) {
            let key = (p, edge, point_key(search.related_slew, search.constrained_slew));
            store.insert(key, Point { search, found, relaxed_delay });
        }
    }
    Ok(())
}

/// The wider of two output edges' figures, with the wider last bracket; an
/// edge without a figure leaves the point without one.
pub fn wider(a: Result<Found, String>, b: Result<Found, String>) -> Result<Found, String> {
    let (a, b) = (a?, b?);
    Ok(Found { value: a.value.max(b.value), resolution: a.resolution.max(b.resolution) })
}

/// A table's figure at one point in library units: the wider of its output edges.
fn figure(job: &Job, store: &Store, p: usize, plan: &Plan, related: f64, constrained: f64) -> Result<f64, String> {
    let mut widest: Option<Result<Found, String>> = None;
    for &edge in &plan.edges {
        let point = store.get(&(p, edge, point_key(related, constrained))).ok_or_else(|| format!("related {related} constrained {constrained} not searched"))?;
        let found = point.found.clone().map_err(|reason| {
            format!("{} edge at related {related} constrained {constrained}: {reason}", if edge { "rise" } else { "fall" })
        });
        widest = Some(match widest {
            Some(before) => wider(before, found),
            None => found,
        });
    }
    let found = widest.ok_or_else(|| "no output edge".to_string())??;
    Ok(found.value * 1e9 / job.shipped.time_unit_ns)
}

/// A plan's table on its grid, with a pulse width's single column.
fn plan_table(job: &Job, store: &Store, p: usize, plan: &Plan) -> Result<Table, String> {
    let mut values = Vec::new();
    for &related in &plan.related_grid {
        let mut row = Vec::new();
        for &constrained in &plan.constrained_grid {
            row.push(figure(job, store, p, plan, related, constrained)?);
        }
        values.push(row);
    }
    Ok(Table { index_1: plan.related_grid.clone(), index_2: plan.constrained_grid.clone(), values })
}

/// Error of a table at a point against its search there, as a share of the bar.
fn between_ratio(job: &Job, store: &Store, p: usize, plan: &Plan, table: &Table, related: f64, constrained: f64) -> Result<f64, String> {
    let simulated = figure(job, store, p, plan, related, constrained)?;
    let model = interpolate(table, related, constrained).map_err(|e| format!("{e:#}"))?;
    let picoseconds = 1e-3 / job.shipped.time_unit_ns;
    Ok(super::error_ratio(model, simulated, job.bars.pct, job.bars.ps * picoseconds))
}

/// Each open plan's table on its current grid; a plan with a point that has
/// no figure is closed with its reason.
fn current_tables(job: &Job, store: &Store, plans: &[Plan], open: &mut [bool], failures: &mut [Option<String>]) -> Vec<Option<Table>> {
    let mut tables = Vec::new();
    for (p, plan) in plans.iter().enumerate() {
        if !open[p] {
            tables.push(None);
            continue;
        }
        match plan_table(job, store, p, plan) {
            Ok(table) => tables.push(Some(table)),
            Err(reason) => {
                failures[p] = Some(format!("no figure and no error measured: {reason}"));
                open[p] = false;
                tables.push(None);
            }
        }
    }
    tables
}

/// Whether each point's figure lies within the between-point margin of the bar
/// of its table's bilinear value. The figure lies in the band (foot, top]
/// exactly when every output edge passes at the top and one fails at the foot,
/// so two runs a point decide it where a search would take sixteen.
fn test_points(
    job: &Job,
    nominal: &CellResult,
    rules: Rules,
    load: f64,
    plans: &[Plan],
    tables: &[Option<Table>],
    points: &[(usize, f64, f64)],
    title: &str,
) -> Result<Vec<Result<bool, String>>> {
    let seconds = job.shipped.time_unit_ns * 1e-9;
    let floor = job.bars.ps * 1e-3 / job.shipped.time_unit_ns;
    let mut batches: BTreeMap<(usize, bool), Vec<(usize, Search, (f64, f64))>> = BTreeMap::new();
    for (k, &(p, related, constrained)) in points.iter().enumerate() {
        let plan = &plans[p];
        let table = tables[p].as_ref().ok_or_else(|| anyhow!("{}: no table to test against", plan.label(related, constrained)))?;
        let model = interpolate(table, related, constrained)?;
        let (foot, top) = band(model, job.bars.pct, floor, job.bars.margin);
        for &edge in &plan.edges {
            let search = plan_search(job, nominal, load, plan, edge, related, constrained)?;
            batches.entry((p, edge)).or_default().push((k, search, (foot * seconds, top * seconds)));
        }
    }
    let batches: Vec<((usize, bool), Vec<(usize, Search, (f64, f64))>)> = batches.into_iter().collect();
    let found: Vec<Vec<Result<(bool, bool), String>>> = batches
        .par_iter()
        .map(|((p, edge), members)| {
            let plan = &plans[*p];
            let bench = testbench(job, plan.degrade, rules, STEP_SHARE)?;
            let searches: Vec<Search> = members.iter().map(|(_, search, _)| search.clone()).collect();
            let bands: Vec<(f64, f64)> = members.iter().map(|(_, _, band)| *band).collect();
            let title = format!("{} {} {} {title}", plan.kind.timing_type(), plan.table, if *edge { "rise" } else { "fall" });
            Ok(bench.band(&title, &searches, &bands))
        })
        .collect::<Result<_>>()?;

    let mut edges: Vec<Vec<Result<(bool, bool), String>>> = vec![Vec::new(); points.len()];
    for ((_, members), results) in batches.iter().zip(found) {
        for ((k, _, _), result) in members.iter().zip(results) {
            edges[*k].push(result);
        }
    }
    Ok(edges.iter().map(|edges| within_band(edges)).collect())
}

/// A point's verdict from its output edges' verdicts at the top and the foot
/// of its band: within when every edge passes at the top and one fails at the
/// foot, as the wider edge sets a pulse width.
pub fn within_band(edges: &[Result<(bool, bool), String>]) -> Result<bool, String> {
    if edges.is_empty() {
        return Err("no output edge tested".to_string());
    }
    let mut top = true;
    let mut foot_fails = false;
    for edge in edges {
        let (edge_top, edge_foot) = edge.clone()?;
        top &= edge_top;
        foot_fails |= !edge_foot;
    }
    Ok(top && foot_fails)
}

/// Setup, hold and high pulse width of the latch. Each table starts on the
/// kit's grid and gains index points where a cell centre or the midpoint of
/// a grid edge misses bilinear interpolation by more than the between-point
/// margin of the bar.
pub fn characterise(job: &Job, nominal: &CellResult, rules: Rules) -> Result<Outcome> {
    let cell = job.cell;
    let Some(latch) = cell.latch.as_ref() else {
        return Ok(Outcome { tables: Vec::new(), misses: Vec::new(), notes: Vec::new(), points: Vec::new() });
    };
    let (_, load) = output_and_load(job)?;

    // tables on the kit's grids
    let mut plans = Vec::new();
    for kind in [Kind::Setup, Kind::Hold, Kind::Pulse] {
        let pin = match kind {
            Kind::Pulse => &latch.enable,
            _ => &latch.data,
        };
        for (table, rise) in [("rise_constraint", true), ("fall_constraint", false)] {
            let Some((shipped, degrade)) = shipped_table(job, pin, &latch.enable, kind, table)? else { continue };
            if kind == Kind::Pulse && !rise {
                bail!("{}: a low pulse width of {pin} is not supported", cell.name);
            }
            let constrained = if kind == Kind::Pulse { vec![job.fastest()?] } else { shipped.index_2.clone() };
            let edges = if kind == Kind::Pulse { vec![true, false] } else { vec![rise] };
            plans.push(Plan {
                kind,
                pin: pin.clone(),
                related: latch.enable.clone(),
                table,
                degrade,
                edges,
                kit: (shipped.index_1.len(), if kind == Kind::Pulse { 1 } else { shipped.index_2.len() }),
                related_grid: shipped.index_1.clone(),
                constrained_grid: constrained,
            });
        }
    }

    // refinement rounds: grid points searched, then every centre and edge
    // midpoint not yet within the margin tested, then the intervals split
    let mut store = Store::new();
    let mut open = vec![true; plans.len()];
    let mut failures: Vec<Option<String>> = vec![None; plans.len()];
    let mut passed: Vec<BTreeSet<String>> = vec![BTreeSet::new(); plans.len()];
    let mut tested = vec![(0, 0); plans.len()];
    for round in 0..=super::REFINE_ROUNDS {
        let mut wanted = Vec::new();
        for (p, plan) in plans.iter().enumerate().filter(|(p, _)| open[*p]) {
            for &related in &plan.related_grid {
                for &constrained in &plan.constrained_grid {
                    wanted.push((p, related, constrained));
                }
            }
        }
        if wanted.is_empty() {
            break;
        }
        search_points(job, nominal, rules, load, &plans, &wanted, round, &mut store)?;
        let tables = current_tables(job, &store, &plans, &mut open, &mut failures);

        let mut points = Vec::new();
        let mut spots = Vec::new();
        for (p, plan) in plans.iter().enumerate().filter(|(p, _)| open[*p]) {
            for spot in plan.spots() {
                if !passed[p].contains(&spot.key) {
                    match spot.shape {
                        Shape::Centre(..) => tested[p].0 += 1,
                        _ => tested[p].1 += 1,
                    }
                    points.push((p, spot.related, spot.constrained));
                    spots.push(spot);
                }
            }
        }
        let verdicts = test_points(job, nominal, rules, load, &plans, &tables, &points, &format!("round {round} centres and edge midpoints"))?;
        let mut missed: Vec<Vec<Spot>> = vec![Vec::new(); plans.len()];
        for ((&(p, _, _), spot), verdict) in points.iter().zip(spots).zip(verdicts) {
            match verdict {
                Ok(true) => {
                    passed[p].insert(spot.key);
                }
                Ok(false) => missed[p].push(spot),
                Err(reason) => {
                    failures[p].get_or_insert(format!(
                        "no figure and no error measured: {} at {}: {reason}",
                        spot.shape.word(),
                        plans[p].label(spot.related, spot.constrained)
                    ));
                    open[p] = false;
                }
            }
        }

        // a point that still misses after the last refinement is searched for its error
        if round == super::REFINE_ROUNDS {
            let mut searched = Vec::new();
            for p in (0..plans.len()).filter(|&p| open[p]) {
                searched.extend(missed[p].iter().map(|spot| (p, spot.related, spot.constrained)));
            }
            search_points(job, nominal, rules, load, &plans, &searched, round + 1, &mut store)?;
            for p in 0..plans.len() {
                if !open[p] || missed[p].is_empty() {
                    continue;
                }
                let plan = &plans[p];
                let table = tables[p].as_ref().expect("an open plan has a table");
                let errors: Vec<String> = missed[p]
                    .iter()
                    .map(|spot| {
                        let at = format!("{} at {}", spot.shape.word(), plan.label(spot.related, spot.constrained));
                        match between_ratio(job, &store, p, plan, table, spot.related, spot.constrained) {
                            Ok(ratio) => format!("{ratio:.2} of the bar at the {at}"),
                            Err(reason) => format!("no figure at the {at}: {reason}"),
                        }
                    })
                    .collect();
                failures[p] = Some(format!("between-point error {} after {} refinements", errors.join(", "), super::REFINE_ROUNDS));
                open[p] = false;
            }
            break;
        }

        for p in 0..plans.len() {
            if !open[p] {
                continue;
            }
            if missed[p].is_empty() {
                open[p] = false;
                continue;
            }
            let (related, constrained) = splits(&missed[p], plans[p].pulse());
            let plan = &mut plans[p];
            let related: Vec<f64> = related.iter().map(|&i| 0.5 * (plan.related_grid[i] + plan.related_grid[i + 1])).collect();
            let constrained: Vec<f64> = constrained.iter().map(|&j| 0.5 * (plan.constrained_grid[j] + plan.constrained_grid[j + 1])).collect();
            plan.related_grid.extend(related);
            plan.constrained_grid.extend(constrained);
            plan.related_grid.sort_by(f64::total_cmp);
            plan.constrained_grid.sort_by(f64::total_cmp);
        }
    }
    // tables per timing group; a group with any table missed is left out whole
    let mut tables: BTreeMap<Kind, ConstraintTables> = BTreeMap::new();
    let mut reasons: BTreeMap<Kind, Vec<String>> = BTreeMap::new();
    let mut notes = Vec::new();
    for (p, plan) in plans.iter().enumerate() {
        let entry = tables.entry(plan.kind).or_insert_with(|| ConstraintTables {
            pin: plan.pin.clone(),
            related_pin: plan.related.clone(),
            kind: plan.kind,
            rise: None,
            fall: None,
            degrade_pct: plan.degrade,
        });
        if let Some(reason) = &failures[p] {
            reasons.entry(plan.kind).or_default().push(format!("{} {reason}", plan.table));
            continue;
        }
        let mut table = match plan_table(job, &store, p, plan) {
            Ok(table) => table,
            Err(reason) => {
                reasons.entry(plan.kind).or_default().push(format!("{} no figure and no error measured: {reason}", plan.table));
                continue;
            }
        };
        let resolution = store
            .iter()
            .filter(|((q, _, _), _)| *q == p)
            .filter_map(|(_, point)| point.found.as_ref().ok().map(|f| f.resolution))
            .fold(0.0, f64::max);
        notes.push(format!(
            "{} {}->{} {} {}: {}x{} (kit {}x{}), {} halvings, widest last bracket {:.3} ps, {} centres and {} edge midpoints tested, every centre and edge midpoint of the grid within {} of the bar",
            cell.name,
            plan.related,
            plan.pin,
            plan.kind.timing_type(),
            plan.table,
            plan.related_grid.len(),
            if plan.pulse() { 1 } else { plan.constrained_grid.len() },
            plan.kit.0,
            plan.kit.1,
            rules.halvings,
            resolution * 1e12,
            tested[p].0,
            tested[p].1,
            job.bars.margin
        ));
        if plan.pulse() {
            table = Table { index_1: table.index_1, index_2: Vec::new(), values: vec![table.values.iter().map(|row| row[0]).collect()] };
        }
        if plan.table == "rise_constraint" {
            entry.rise = Some(table);
        } else {
            entry.fall = Some(table);
        }
    }
    let mut misses = Vec::new();
    let mut written = Vec::new();
    for (kind, group) in tables {
        match reasons.get(&kind) {
            Some(reasons) => misses.push(Miss {
                cell: cell.name.clone(),
                arc: format!("{}->{}/{}", group.related_pin, group.pin, kind.timing_type()),
                reason: reasons.join("; "),
            }),
            None => written.push(group),
        }
    }
    let points = store.into_values().collect();
    Ok(Outcome { tables: written, misses, notes, points })
}

// ---------------------------------------------------------------------------
// Second simulation of written figures
// ---------------------------------------------------------------------------

/// Share of its size by which a figure is cut to show the cell disturbed.
pub const SHORT_SHARE: f64 = 0.3;

/// A written figure run again at itself and cut short.
#[derive(Clone, Debug)]
pub struct Confirmation {
    pub label: String,
    /// Library units.
    pub figure: f64,
    pub short: f64,
    pub works: Result<bool, String>,
    pub disturbed: Result<bool, String>,
}

impl Confirmation {
    pub fn passes(&self) -> bool {
        matches!(self.works, Ok(true)) && matches!(self.disturbed, Ok(true))
    }
}

/// The figure cut short by 30% of its size, toward the violating side, so a
/// negative hold moves further below zero.
pub fn short_of(figure: f64) -> f64 {
    figure - SHORT_SHARE * figure.abs()
}

/// Grid point of the largest figure by size, the first among equals.
pub fn largest(values: &[Vec<f64>]) -> Result<(usize, usize)> {
    let mut best: Option<(usize, usize, f64)> = None;
    for (i, row) in values.iter().enumerate() {
        for (j, &value) in row.iter().enumerate() {
            if !value.is_finite() {
                bail!("figure {value} at row {i}, column {j}");
            }
            if best.is_none_or(|(_, _, b)| value.abs() > b) {
                best = Some((i, j, value.abs()));
            }
        }
    }
    best.map(|(i, j, _)| (i, j)).ok_or_else(|| anyhow!("empty table"))
}

fn table_of(shipped: &ShippedTable) -> Table {
    Table { index_1: shipped.index_1.clone(), index_2: shipped.index_2.clone(), values: shipped.values.clone() }
}

impl Testbench<'_> {
    /// One run in a deck of its own at the table step rule's step, Q's crossing
    /// found by `when`: the last crossing of its output threshold for setup and
    /// pulse width, the first crossing of the glitch level for hold. Returns the
    /// verdict and, for a relaxed run of setup or pulse width, Q's delay.
    fn second(&self, search: &Search, offset: f64, delay: Option<f64>) -> Result<(bool, f64)> {
        let job = self.job;
        let vdd = self.pins.vdd;
        let stimulus = stimulus(job, &self.pins, search, offset)?;
        let step = super::STEP_FRACTION * self.shortest(search);
        let settle = SETTLE + 2.0 * (search.delay + search.transition);
        let degraded = delay.map(|d| stimulus.reference + (1.0 + self.degrade_pct / 100.0) * d);
        let stop = past_stop(step, degraded.map_or(stimulus.last, |t| t.max(stimulus.last)) + settle);
        let new_high = self.new_high(search);
        let (level, direction, which) = match search.kind {
            Kind::Hold => {
                let glitch = self.rules.hold_glitch_pct / 100.0 * vdd;
                (if new_high { glitch } else { vdd - glitch }, if new_high { "rise" } else { "fall" }, "1")
            }
            _ => (self.output_level(search), if new_high { "rise" } else { "fall" }, "LAST"),
        };
        let fields = BTreeMap::from([
            ("point", "p0".to_string()),
            ("label", format!("second {} offset {offset:.6e}", search.kind.timing_type())),
            ("step", seconds(step)),
            ("stop", seconds(stop)),
            ("output", self.output.to_string()),
            ("edge", seconds(stimulus.edge)),
            ("level", format!("{level}")),
            ("direction", direction.to_string()),
            ("which", which.to_string()),
            ("settled", seconds(stop - step)),
        ]);
        let names: Vec<String> = ["v", "c", "e"].iter().map(|s| format!("p0{s}")).collect();
        let block = Block { waves: stimulus.waves, load: self.load, template: "confirm.sp", fields, names };
        let deck = frame(job.bench, &crate::cell::dut(job.cell), job.shipped, &[block], &Frame::nominal(job.bench, job.seed)?)?;
        let outcome = job.runner.run(&deck.text, &job.bench.files, &deck.names)?;

        // only a crossing may be absent, and only in a run that otherwise measured
        let start = outcome.get("p0v")?;
        let settled = outcome.get("p0e")?;
        if !outcome.errors.is_empty() {
            bail!("deck failed: {}", outcome.errors.join("; "));
        }
        check_start(start, new_high, vdd)?;
        let crossing = outcome.get("p0c").ok();
        match search.kind {
            Kind::Hold => Ok((crossing.is_none(), f64::NAN)),
            _ => {
                let Some(time) = crossing else { return Ok((false, f64::NAN)) };
                let stored = near_rail(settled, new_high, vdd);
                match degraded {
                    Some(limit) => Ok((stored && time <= limit, time - stimulus.reference)),
                    None => Ok((stored, time - stimulus.reference)),
                }
            }
        }
    }
}

/// One written table point to run again, with a search for each output edge it covers.
pub struct Case {
    pub label: String,
    pub kind: Kind,
    pub degrade: f64,
    /// Library units.
    pub figure: f64,
    pub searches: Vec<Search>,
}

/// Grid point of a table's middle: row and column, or the middle of a single row.
pub fn middle(values: &[Vec<f64>]) -> Result<(usize, usize)> {
    let row = values.first().ok_or_else(|| anyhow!("empty table"))?;
    if row.is_empty() {
        bail!("empty table");
    }
    Ok((values.len() / 2, row.len() / 2))
}

/// Q's delay (true) or transition (false) table of one edge from `input`, as written.
fn written_nominal(written: &crate::kit::shipped::ShippedCell, cell: &str, output: &str, input: &str, rise: bool, delay: bool) -> Result<Table> {
    let kind = match (delay, rise) {
        (true, true) => "cell_rise",
        (true, false) => "cell_fall",
        (false, true) => "rise_transition",
        (false, false) => "fall_transition",
    };
    written
        .timings
        .iter()
        .find(|t| t.pin == output && t.related_pin == input)
        .and_then(|t| t.tables.get(kind))
        .map(table_of)
        .ok_or_else(|| anyhow!("{cell}: no written {kind} from {input}"))
}

/// One written constraint table of the latch, with its timing group.
struct WrittenTable<'a> {
    timing: &'a crate::kit::shipped::ShippedTiming,
    kind: Kind,
    degrade: f64,
    name: &'a str,
    rise: bool,
    table: &'a ShippedTable,
}

/// Every written rise_constraint and fall_constraint table of the latch's own timing types.
fn written_constraints<'a>(written: &'a crate::kit::shipped::ShippedCell, cell: &str) -> Result<Vec<WrittenTable<'a>>> {
    let mut tables = Vec::new();
    for timing in &written.timings {
        let Some(kind) = Kind::of(&timing.timing_type) else { continue };
        let degrade = timing
            .violation_delay_degrade_pct
            .ok_or_else(|| anyhow!("{cell} {}: no violation_delay_degrade_pct", timing.timing_type))?;
        for (name, table) in &timing.tables {
            let rise = match name.as_str() {
                "rise_constraint" => true,
                "fall_constraint" => false,
                _ => continue,
            };
            tables.push(WrittenTable { timing, kind, degrade, name, rise, table });
        }
    }
    Ok(tables)
}

/// The latch's pins, and the written constraint tables at the point `pick` chooses.
fn cases(job: &Job, written: &crate::kit::shipped::ShippedCell, pick: &dyn Fn(&[Vec<f64>]) -> Result<(usize, usize)>) -> Result<Vec<Case>> {
    let cell = job.cell;
    let latch = cell.latch.as_ref().ok_or_else(|| anyhow!("{}: not a latch", cell.name))?;
    let (output, load) = output_and_load(job)?;
    let nominal = |input: &str, rise: bool, delay: bool| written_nominal(written, &cell.name, output, input, rise, delay);

    let mut cases = Vec::new();
    for written in written_constraints(written, &cell.name)? {
        let WrittenTable { kind, degrade, name, rise, table, .. } = written;
        let (i, j) = pick(&table.values)?;
        let (related_slew, constrained_slew, figure) = if kind == Kind::Pulse {
            (table.index_1[j], job.fastest()?, table.values[0][j])
        } else {
            (table.index_1[i], table.index_2[j], table.values[i][j])
        };
        let reference = if kind == Kind::Pulse { &latch.enable } else { &latch.data };
        let edges = if kind == Kind::Pulse { vec![true, false] } else { vec![rise] };
        let mut searches = Vec::new();
        for edge in edges {
            let estimate = |delay: bool, slew: f64| interpolate(&nominal(reference, edge, delay)?, slew, load);
            searches.push(search_at(job, kind, edge, related_slew, constrained_slew, &estimate)?);
        }
        let label = format!("{} {} {name} at related {related_slew} constrained {constrained_slew}", cell.name, kind.timing_type());
        cases.push(Case { label, kind, degrade, figure, searches });
    }
    if cases.is_empty() {
        bail!("{}: the written library has no constraint table", cell.name);
    }
    Ok(cases)
}

/// The latch's output and the first load of its data arc's kit grid.
fn output_and_load<'a>(job: &'a Job) -> Result<(&'a str, f64)> {
    let cell = job.cell;
    let latch = cell.latch.as_ref().ok_or_else(|| anyhow!("{}: not a latch", cell.name))?;
    let output = cell
        .pins
        .iter()
        .find(|p| p.direction == crate::cell::Direction::Output)
        .ok_or_else(|| anyhow!("{}: latch without an output", cell.name))?;
    let load = *job.shipped_cell.grid(&output.name, &latch.data)?.1.first().ok_or_else(|| anyhow!("empty load grid"))?;
    Ok((&output.name, load))
}

fn testbench<'a>(job: &'a Job, degrade: f64, rules: Rules, step_share: f64) -> Result<Testbench<'a>> {
    let latch = job.cell.latch.as_ref().ok_or_else(|| anyhow!("{}: not a latch", job.cell.name))?;
    let (output, load) = output_and_load(job)?;
    let thresholds = &job.shipped.thresholds;
    Ok(Testbench {
        job,
        pins: Pins { data: &latch.data, enable: &latch.enable, vdd: job.bench.vdd, input_rise: thresholds.input_rise, input_fall: thresholds.input_fall },
        output,
        load,
        output_rise: thresholds.output_rise,
        output_fall: thresholds.output_fall,
        degrade_pct: degrade,
        rules,
        step_share,
    })
}

/// At the largest figure of every written constraint table, a second
/// simulation: the cell must work at the figure and be disturbed 30% short of it.
pub fn confirm(job: &Job, written: &crate::kit::shipped::ShippedCell, rules: Rules) -> Result<Vec<Confirmation>> {
    let seconds_of = |library: f64| library * job.shipped.time_unit_ns * 1e-9;
    cases(job, written, &largest)?
        .par_iter()
        .map(|case| {
            let bench = testbench(job, case.degrade, rules, STEP_SHARE)?;
            let short = short_of(case.figure);
            let verdicts = |offset: f64| -> Result<Vec<bool>> {
                case.searches
                    .iter()
                    .map(|search| {
                        let delay = match case.kind {
                            Kind::Hold => None,
                            _ => {
                                let (stored, delay) = bench.second(search, search.high, None)?;
                                if !stored || !(delay > 0.0) {
                                    bail!("the relaxed run at {:.4} ns did not store", search.high * 1e9);
                                }
                                Some(delay)
                            }
                        };
                        Ok(bench.second(search, seconds_of(offset), delay)?.0)
                    })
                    .collect()
            };
            // every output edge works at a pulse width, and one fails short of it
            let works = verdicts(case.figure).map(|v| v.iter().all(|&w| w)).map_err(|e| format!("{e:#}"));
            let disturbed = verdicts(short).map(|v| v.iter().any(|&w| !w)).map_err(|e| format!("{e:#}"));
            Ok(Confirmation { label: case.label.clone(), figure: case.figure, short, works, disturbed })
        })
        .collect()
}

/// A written constraint against its search at the table step rule's step.
#[derive(Clone, Debug, PartialEq)]
pub struct StepCheck {
    pub label: String,
    /// Seconds.
    pub written: f64,
    /// The widest over the point's output edges, or the reason there is none.
    pub fine: Result<Found, String>,
}

/// Slack for the written figure's ten significant digits.
const WRITTEN_SLACK: f64 = 1e-15;

impl StepCheck {
    /// The written figure lies within the fine search's last bracket.
    pub fn passes(&self) -> bool {
        match &self.fine {
            Ok(fine) => (self.written - fine.value).abs() <= fine.resolution + WRITTEN_SLACK,
            Err(_) => false,
        }
    }
}

/// At the middle point of every written constraint table, the figure found at
/// STEP_SHARE against the same search at the table step rule's share.
pub fn step_check(job: &Job, written: &crate::kit::shipped::ShippedCell, rules: Rules) -> Result<Vec<StepCheck>> {
    let seconds_of = |library: f64| library * job.shipped.time_unit_ns * 1e-9;
    cases(job, written, &middle)?
        .par_iter()
        .map(|case| {
            let bench = testbench(job, case.degrade, rules, super::STEP_FRACTION)?;
            let found = bench.search(&format!("{} table step check", case.label), &case.searches);
            // a pulse width is the wider of its two output edges
            let mut widest: Option<Found> = None;
            let mut fault = None;
            for (result, _) in found {
                match result {
                    Ok(f) => {
                        widest = Some(widest.map_or(f, |w| Found { value: w.value.max(f.value), resolution: w.resolution.max(f.resolution) }))
                    }
                    Err(reason) => {
                        fault.get_or_insert(reason);
                    }
                }
            }
            let fine = match (fault, widest) {
                (Some(reason), _) => Err(reason),
                (None, Some(found)) => Ok(found),
                (None, None) => Err("no output edge searched".to_string()),
            };
            Ok(StepCheck { label: case.label.clone(), written: seconds_of(case.figure), fine })
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Check between grid points
// ---------------------------------------------------------------------------

/// Share of a kit interval at which the check searches. A third is never a grid
/// point, a centre or a point that refinement can add, because refinement halves.
pub const CHECK_SHARE: f64 = 1.0 / 3.0;

/// Index values of the check on one axis: a third of the way into the first
/// interval of the kit's index and into its last.
pub fn check_values(kit: &[f64]) -> Result<Vec<f64>> {
    if kit.len() < 2 || kit.iter().any(|v| !v.is_finite()) || kit.windows(2).any(|w| w[1] <= w[0]) {
        bail!("index {kit:?} has no interval to check");
    }
    let n = kit.len();
    let first = kit[0] + CHECK_SHARE * (kit[1] - kit[0]);
    let last = kit[n - 2] + CHECK_SHARE * (kit[n - 1] - kit[n - 2]);
    Ok(if n == 2 { vec![first] } else { vec![first, last] })
}

/// Where a check point lies on its table.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Place {
    /// A third into the kit's first or last interval on both axes, or on a
    /// pulse width's one row.
    Inside,
    /// On an outer grid line of the table, a third into a kit interval of the other axis.
    Outer,
    /// Named in the check's point list.
    Listed,
}

impl Place {
    pub fn word(self) -> &'static str {
        match self {
            Place::Inside => "inside",
            Place::Outer => "outer line",
            Place::Listed => "listed",
        }
    }
}

/// The check's points of a table whose kit indices are `related` and, for a
/// 2-D table, `constrained`: the check values of both axes crossed, then each
/// outer grid line (the first and last kit index of one axis) at the check
/// values of the other. A pulse width's points are its check values.
pub fn check_points(related: &[f64], constrained: Option<&[f64]>) -> Result<Vec<(f64, Option<f64>, Place)>> {
    let across = check_values(related)?;
    let Some(constrained) = constrained else {
        return Ok(across.into_iter().map(|r| (r, None, Place::Inside)).collect());
    };
    let along = check_values(constrained)?;
    let mut points = Vec::new();
    for &r in &across {
        for &c in &along {
            points.push((r, Some(c), Place::Inside));
        }
    }
    for r in [related[0], related[related.len() - 1]] {
        for &c in &along {
            points.push((r, Some(c), Place::Outer));
        }
    }
    for &r in &across {
        for c in [constrained[0], constrained[constrained.len() - 1]] {
            points.push((r, Some(c), Place::Outer));
        }
    }
    Ok(points)
}

/// Adds the listed points of one table to its check points, each within the
/// kit's range on both axes; one that coincides with a check point adds nothing.
pub fn with_listed(
    mut points: Vec<(f64, Option<f64>, Place)>,
    listed: &[(f64, Option<f64>)],
    related: &[f64],
    constrained: Option<&[f64]>,
) -> Result<Vec<(f64, Option<f64>, Place)>> {
    let within = |value: f64, index: &[f64]| index.first().is_some_and(|&low| value >= low) && index.last().is_some_and(|&high| value <= high);
    for &(r, c) in listed {
        match (c, constrained) {
            (Some(c), Some(index)) if within(r, related) && within(c, index) => {}
            (None, None) if within(r, related) => {}
            _ => bail!("listed point related {r} constrained {c:?} lies off the kit's grid of its table"),
        }
        if !points.iter().any(|p| p.0 == r && p.1 == c) {
            points.push((r, c, Place::Listed));
        }
    }
    Ok(points)
}

/// A written constraint table, interpolated at a point off its grid, against
/// its own search there.
#[derive(Clone, Debug)]
pub struct Between {
    pub cell: String,
    /// RELATED->PIN/TIMING_TYPE, as the miss list names the timing group.
    pub group: String,
    pub table: String,
    /// Library units; a pulse width has no constrained transition.
    pub related_slew: f64,
    pub constrained_slew: Option<f64>,
    pub place: Place,
    /// Seconds.
    pub written: f64,
    /// The widest over the point's output edges, or the reason there is none.
    pub direct: Result<Found, String>,
}

impl Between {
    /// Error against the bar: max(pct of the direct figure, ps), in seconds.
    pub fn bound(&self, bars: &Bars) -> Option<f64> {
        self.direct.as_ref().ok().map(|d| (bars.pct / 100.0 * d.value.abs()).max(bars.ps * 1e-12))
    }

    pub fn error(&self) -> Option<f64> {
        self.direct.as_ref().ok().map(|d| (self.written - d.value).abs())
    }

    /// Measured, and within the bar.
    pub fn passes(&self, bars: &Bars) -> bool {
        matches!((self.error(), self.bound(bars)), (Some(error), Some(bound)) if error <= bound)
    }

    pub fn point(&self) -> String {
        match self.constrained_slew {
            Some(constrained) => format!("related {:.4} ns, constrained {:.4} ns", self.related_slew, constrained),
            None => format!("related {:.4} ns", self.related_slew),
        }
    }

    /// What the pending list and the report give for a point that misses.
    pub fn describe(&self, bars: &Bars) -> String {
        match (&self.direct, self.error(), self.bound(bars)) {
            (Ok(direct), Some(error), Some(bound)) => format!(
                "{} at {}: written {:.1} ps, direct {:.1} ps, error {:.1} ps against {:.1} ps",
                self.table,
                self.point(),
                self.written * 1e12,
                direct.value * 1e12,
                error * 1e12,
                bound * 1e12
            ),
            (Err(reason), _, _) => format!("{} at {}: no figure ({reason})", self.table, self.point()),
            _ => format!("{} at {}: no figure", self.table, self.point()),
        }
    }
}

/// Each written constraint table of the latch searched at its check points and
/// at the listed points of its table, and interpolated there. A listed point
/// of the cell whose table is not written fails the check.
pub fn between(job: &Job, written: &crate::kit::shipped::ShippedCell, rules: Rules, listed: &[crate::spec::CheckPoint]) -> Result<Vec<Between>> {
    let cell = job.cell;
    let latch = cell.latch.as_ref().ok_or_else(|| anyhow!("{}: not a latch", cell.name))?;
    let (output, load) = output_and_load(job)?;
    let nominal = |input: &str, rise: bool, delay: bool| written_nominal(written, &cell.name, output, input, rise, delay);

    // one bisection for each table and output edge, over its check points
    struct Batch {
        group: String,
        table: String,
        kind: Kind,
        degrade: f64,
        written: ShippedTable,
        searches: Vec<Search>,
        /// Where each search's point lies, in the same order.
        places: Vec<Place>,
    }
    let mut batches = Vec::new();
    let tables = written_constraints(written, &cell.name)?;
    let ours: Vec<&crate::spec::CheckPoint> = listed.iter().filter(|p| p.cell == cell.name).collect();
    if let Some(point) = ours.iter().find(|p| !tables.iter().any(|t| t.timing.timing_type == p.timing_type && t.name == p.table)) {
        bail!("{}: a listed point names {} {}, which the written library does not hold", cell.name, point.timing_type, point.table);
    }
    for written in tables {
        let WrittenTable { timing, kind, degrade, name, rise, table } = written;
        let (kit, _) = shipped_table(job, &timing.pin, &timing.related_pin, kind, name)?
            .ok_or_else(|| anyhow!("{}: the kit ships no {} {name} to take the check's grid from", cell.name, timing.timing_type))?;
        let kit_constrained = (kind != Kind::Pulse).then_some(kit.index_2.as_slice());
        let own: Vec<(f64, Option<f64>)> =
            ours.iter().filter(|p| p.timing_type == timing.timing_type && p.table == name).map(|p| (p.related, p.constrained)).collect();
        let points = with_listed(check_points(&kit.index_1, kit_constrained)?, &own, &kit.index_1, kit_constrained)
            .with_context(|| format!("{} {} {name}", cell.name, timing.timing_type))?;
        let group = format!("{}->{}/{}", timing.related_pin, timing.pin, timing.timing_type);
        let fastest = job.fastest()?;
        let reference = if kind == Kind::Pulse { &latch.enable } else { &latch.data };
        let edges = if kind == Kind::Pulse { vec![true, false] } else { vec![rise] };
        for edge in edges {
            let estimate = |delay: bool, slew: f64| interpolate(&nominal(reference, edge, delay)?, slew, load);
            let mut searches = Vec::new();
            for &(related_slew, constrained_slew, _) in &points {
                searches.push(search_at(job, kind, edge, related_slew, constrained_slew.unwrap_or(fastest), &estimate)?);
            }
            let places = points.iter().map(|p| p.2).collect();
            batches.push(Batch { group: group.clone(), table: name.to_string(), kind, degrade, written: table.clone(), searches, places });
        }
    }
    if batches.is_empty() {
        bail!("{}: the written library has no constraint table", cell.name);
    }

    let found: Vec<Vec<(Result<Found, String>, Option<f64>)>> = batches
        .par_iter()
        .map(|batch| {
            let bench = testbench(job, batch.degrade, rules, STEP_SHARE)?;
            Ok(bench.search(&format!("{} {} between grid points", batch.group, batch.table), &batch.searches))
        })
        .collect::<Result<_>>()?;

    // a pulse width is the wider of its two output edges at each point
    let seconds_of = |library: f64| library * job.shipped.time_unit_ns * 1e-9;
    let mut points: Vec<Between> = Vec::new();
    for (batch, results) in batches.iter().zip(found) {
        for ((search, &place), (result, _)) in batch.searches.iter().zip(&batch.places).zip(results) {
            let constrained_slew = (batch.kind != Kind::Pulse).then_some(search.constrained_slew);
            let written = seconds_of(table_value(&batch.written, search.related_slew, constrained_slew)?);
            let same = |p: &Between| p.group == batch.group && p.table == batch.table && p.related_slew == search.related_slew && p.constrained_slew == constrained_slew;
            match points.iter_mut().find(|p| same(p)) {
                Some(point) => point.direct = wider(point.direct.clone(), result),
                None => points.push(Between {
                    cell: cell.name.clone(),
                    group: batch.group.clone(),
                    table: batch.table.clone(),
                    related_slew: search.related_slew,
                    constrained_slew,
                    place,
                    written,
                    direct: result,
                }),
            }
        }
    }
    Ok(points)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A made-up cell whose boundary is `at`: passes at and above it.
    fn boundary(at: Vec<f64>) -> impl FnMut(Stage, &[Option<f64>]) -> Result<Verdicts> {
        move |_, offsets| Ok(offsets.iter().zip(&at).map(|(o, a)| Ok(o.is_some_and(|o| o >= *a))).collect())
    }

    #[test]
    fn negative_boundary_is_found() {
        // a negative hold, and a positive one beside it
        let ranges = [(-1.0e-9, 1.5e-9), (-1.0e-9, 1.5e-9)];
        let found = bisect(&ranges, 14, &mut boundary(vec![-0.3e-9, 0.2e-9]));
        let resolution = 2.5e-9 / 16384.0;
        for (result, expected) in found.iter().zip([-0.3e-9, 0.2e-9]) {
            let found = result.as_ref().unwrap();
            assert!((found.resolution - resolution).abs() < 1e-21);
            // the written end passes and lies within one bracket of the boundary
            assert!(found.value >= expected && found.value - expected <= resolution, "{found:?}");
        }
    }

    #[test]
    fn unbracketed_ranges_miss() {
        // boundary below the low end, and above the relaxed end
        let ranges = [(-0.5e-9, 1.0e-9), (-0.5e-9, 1.0e-9), (-0.5e-9, 1.0e-9)];
        let found = bisect(&ranges, 8, &mut boundary(vec![-0.6e-9, 1.1e-9, 0.1e-9]));
        assert!(found[0].as_ref().unwrap_err().contains("low end"));
        assert!(found[1].as_ref().unwrap_err().contains("relaxed end"));
        assert!(found[2].is_ok());
    }

    #[test]
    fn boundary_just_inside_either_end() {
        let ranges = [(-1.0e-9, 1.0e-9), (-1.0e-9, 1.0e-9)];
        let found = bisect(&ranges, 10, &mut boundary(vec![-0.999e-9, 0.999e-9]));
        assert!(found[0].as_ref().unwrap().value >= -0.999e-9);
        assert!(found[1].as_ref().unwrap().value >= 0.999e-9);
        assert!(found[1].as_ref().unwrap().value <= 1.0e-9);
    }

    #[test]
    fn failed_runs_and_bad_ranges_miss() {
        let ranges = [(0.0, 1.0e-9), (1.0e-9, 0.0), (0.0, f64::NAN)];
        let mut calls = 0;
        let found = bisect(&ranges, 4, &mut |stage, offsets| {
            calls += 1;
            if stage == Stage::Halving(1) {
                bail!("deck failed");
            }
            Ok(offsets.iter().map(|o| Ok(o.is_some_and(|o| o > 0.3e-9))).collect())
        });
        assert!(found[0].as_ref().unwrap_err().contains("deck failed"));
        assert!(found[1].as_ref().unwrap_err().contains("empty"));
        assert!(found[2].as_ref().unwrap_err().contains("empty"));
        assert_eq!(calls, 6);

        // a point without a verdict, and a judge that returns too few
        let found = bisect(&[(0.0, 1.0)], 2, &mut |_, _| Ok(vec![Err("Q not measured".into())]));
        assert!(found[0].as_ref().unwrap_err().contains("not measured"));
        let found = bisect(&[(0.0, 1.0), (0.0, 1.0)], 2, &mut |_, _| Ok(vec![Ok(true)]));
        assert!(found.iter().all(|f| f.is_err()));
    }

    #[test]
    fn ranges_span_both_ramps_and_the_delay() {
        let (low, high) = range(Kind::Hold, 0.8e-9, 0.3e-9, 0.2e-9);
        assert!((low + 1.3e-9).abs() < 1e-18);
        assert!((high - 1.3e-9 - RELAXED_MARGIN).abs() < 1e-18);
        let (low, high) = range(Kind::Pulse, 0.8e-9, 0.3e-9, 0.2e-9);
        assert_eq!(low, 0.0);
        assert!((high - 1.0e-9 - RELAXED_MARGIN).abs() < 1e-18);
    }

    #[test]
    fn largest_and_middle_points() {
        // the largest by size, in either order
        assert_eq!(largest(&[vec![0.1, -0.5], vec![0.4, 0.2]]).unwrap(), (0, 1));
        assert_eq!(largest(&[vec![0.4, 0.2], vec![0.1, -0.5]]).unwrap(), (1, 1));
        assert_eq!(largest(&[vec![0.3, -0.3]]).unwrap(), (0, 0));
        assert!(largest(&[vec![0.1, f64::NAN]]).is_err());
        assert!(largest(&[]).is_err());
        assert_eq!(middle(&vec![vec![1.0; 3]; 3]).unwrap(), (1, 1));
        assert_eq!(middle(&[vec![1.0; 3]]).unwrap(), (0, 1));
        assert!(middle(&[vec![]]).is_err());
    }

    #[test]
    fn cut_short_toward_the_violation() {
        assert!((short_of(0.5) - 0.35).abs() < 1e-15);
        assert!((short_of(-0.5) + 0.65).abs() < 1e-15);
        assert_eq!(short_of(0.0), 0.0);
    }

    #[test]
    fn step_check_bar() {
        let check = |written: f64, value: f64| StepCheck { label: String::new(), written, fine: Ok(Found { value, resolution: 1e-12 }) };
        // within one last bracket either way, and just past it
        assert!(check(1.0e-10, 1.009e-10).passes());
        assert!(check(1.009e-10, 1.0e-10).passes());
        assert!(!check(1.0e-10, 1.0102e-10).passes());
        assert!(!check(1.0102e-10, 1.0e-10).passes());
        let none = StepCheck { label: String::new(), written: 1.0e-10, fine: Err("no figure".into()) };
        assert!(!none.passes());
    }

    fn plan(kind: Kind, related: Vec<f64>, constrained: Vec<f64>) -> Plan {
        Plan {
            kind,
            pin: "D".to_string(),
            related: "SLEEP_B".to_string(),
            table: "rise_constraint",
            degrade: 10.0,
            edges: vec![true],
            kit: (related.len(), constrained.len()),
            related_grid: related,
            constrained_grid: constrained,
        }
    }

    #[test]
    fn centres_and_edge_midpoints_of_a_constraint_grid() {
        let setup = plan(Kind::Setup, vec![0.01, 0.5, 1.5], vec![0.01, 0.5, 1.5]);
        let centres = setup.centres();
        assert_eq!(centres.len(), 4);
        assert_eq!(centres[0], (0, 0, 0.255, 0.255));
        assert_eq!(centres[3], (1, 1, 1.0, 1.0));

        // 4 centres, then 6 edges across the related intervals and 6 across the constrained ones
        let spots = setup.spots();
        assert_eq!(spots.len(), 4 + 6 + 6);
        let at = |shape: Shape| spots.iter().find(|s| s.shape == shape).map(|s| (s.related, s.constrained)).unwrap();
        assert_eq!(at(Shape::Centre(0, 1)), (0.255, 1.0));
        // the outer grid lines: D at 0.01 and 1.5 ns, SLEEP_B at 0.01 and 1.5 ns
        assert_eq!(at(Shape::Related(0, 0)), (0.255, 0.01));
        assert_eq!(at(Shape::Related(1, 2)), (1.0, 1.5));
        assert_eq!(at(Shape::Constrained(2, 0)), (1.5, 0.255));
        assert_eq!(at(Shape::Constrained(0, 1)), (0.01, 1.0));
        // an inner line
        assert_eq!(at(Shape::Constrained(1, 0)), (0.5, 0.255));
        let mut keys: Vec<&str> = spots.iter().map(|s| s.key.as_str()).collect();
        keys.sort();
        keys.dedup();
        assert_eq!(keys.len(), spots.len());

        // a centre and an edge midpoint at the same point keep their own keys
        let finer = plan(Kind::Setup, vec![0.01, 0.255, 0.5], vec![0.01, 0.5, 1.5]);
        let edge = finer.spots().into_iter().find(|s| s.shape == Shape::Constrained(1, 0)).unwrap();
        let centre = setup.spots().into_iter().find(|s| s.shape == Shape::Centre(0, 0)).unwrap();
        assert_eq!((edge.related, edge.constrained), (centre.related, centre.constrained));
        assert_ne!(edge.key, centre.key);

        // a pulse width has one column, and its centres lie on it with no edges
        let pulse = plan(Kind::Pulse, vec![0.01, 0.5, 1.5], vec![0.01]);
        assert_eq!(pulse.centres(), vec![(0, 0, 0.255, 0.01), (1, 0, 1.0, 0.01)]);
        assert!(pulse.spots().iter().all(|s| matches!(s.shape, Shape::Centre(_, 0)) && s.constrained == 0.01));
        assert_eq!(pulse.spots().len(), 2);
    }

    fn spot(shape: Shape) -> Spot {
        Spot::new(shape, 0.0, 0.0, (0.0, 0.0), (0.0, 0.0))
    }

    #[test]
    fn edges_split_their_interval_and_a_lone_centre_both() {
        let set = |v: &[usize]| v.iter().copied().collect::<BTreeSet<usize>>();
        // an outer edge whose cell's centre passed splits its own interval alone
        assert_eq!(splits(&[spot(Shape::Constrained(2, 0))], false), (set(&[]), set(&[0])));
        assert_eq!(splits(&[spot(Shape::Related(0, 0))], false), (set(&[0]), set(&[])));
        // a centre whose cell has a missed edge leaves the split to the edge, in either order
        for missed in [
            vec![spot(Shape::Centre(1, 0)), spot(Shape::Related(1, 1))],
            vec![spot(Shape::Related(1, 1)), spot(Shape::Centre(1, 0))],
        ] {
            assert_eq!(splits(&missed, false), (set(&[1]), set(&[])));
        }
        // a missed edge of another cell does not
        assert_eq!(splits(&[spot(Shape::Centre(1, 0)), spot(Shape::Related(0, 2))], false), (set(&[0, 1]), set(&[0])));
        // a centre with no missed edge splits both of its intervals
        assert_eq!(splits(&[spot(Shape::Centre(1, 2))], false), (set(&[1]), set(&[2])));
        // a pulse width's centre splits its one axis
        assert_eq!(splits(&[spot(Shape::Centre(3, 0))], true), (set(&[3]), set(&[])));
        assert_eq!(splits(&[], false), (set(&[]), set(&[])));
    }

    #[test]
    fn check_values_lie_between_refinement_points() {
        let values = check_values(&[0.01, 0.5, 1.5]).unwrap();
        assert_eq!(values.len(), 2);
        assert!((values[0] - (0.01 + 0.49 / 3.0)).abs() < 1e-15);
        assert!((values[1] - (0.5 + 1.0 / 3.0)).abs() < 1e-15);
        // halving an interval up to ten times never reaches a third of it
        for k in 1..=10 {
            let step = 1.0 / f64::from(1 << k);
            for m in 0..(1 << k) {
                assert!((f64::from(m) * step - CHECK_SHARE).abs() > 1e-4);
            }
        }
        assert_eq!(check_values(&[0.1, 0.4]).unwrap().len(), 1);
        assert!(check_values(&[0.1]).is_err());
        assert!(check_values(&[0.5, 0.1]).is_err());
        assert!(check_values(&[0.1, f64::NAN]).is_err());
    }

    #[test]
    fn check_points_inside_and_on_the_outer_grid_lines() {
        let kit = [0.01, 0.5, 1.5];
        let (first, last) = (0.01 + 0.49 / 3.0, 0.5 + 1.0 / 3.0);
        let points = check_points(&kit, Some(&kit)).unwrap();
        assert_eq!(points.len(), 12);
        let near = |a: f64, b: f64| (a - b).abs() < 1e-12;
        let has = |r: f64, c: f64, place: Place| points.iter().any(|p| near(p.0, r) && p.1.is_some_and(|x| near(x, c)) && p.2 == place);
        for (r, c) in [(first, first), (first, last), (last, first), (last, last)] {
            assert!(has(r, c, Place::Inside), "{r} {c}");
        }
        // each of the four outer grid lines at both check values of the other axis
        for value in [first, last] {
            for edge in [0.01, 1.5] {
                assert!(has(edge, value, Place::Outer), "related {edge} constrained {value}");
                assert!(has(value, edge, Place::Outer), "related {value} constrained {edge}");
            }
        }
        // unequal axes keep their own values
        let points = check_points(&[0.01, 0.5, 1.5], Some(&[0.1, 0.4])).unwrap();
        // one check value on a two-point axis: 2 inside, 2 on the related lines, 4 on the constrained ones
        assert_eq!(points.len(), 2 + 2 + 4);
        assert!(points.iter().any(|p| p.0 == 1.5 && p.1 == Some(0.2) && p.2 == Place::Outer));
        assert!(points.iter().any(|p| near(p.0, first) && p.1 == Some(0.4) && p.2 == Place::Outer));
        // a pulse width's row holds its check values alone
        let pulse = check_points(&kit, None).unwrap();
        assert_eq!(pulse.len(), 2);
        assert!(pulse.iter().all(|p| p.1.is_none() && p.2 == Place::Inside));
        assert!(check_points(&[0.01], Some(&kit)).is_err());
        assert!(check_points(&kit, Some(&[0.5, 0.1])).is_err());
    }

    #[test]
    fn listed_points_join_within_the_kit_range() {
        let kit = [0.01, 0.5, 1.5];
        let points = check_points(&kit, Some(&kit)).unwrap();
        let joined = with_listed(points.clone(), &[(1.5, Some(0.1)), (0.13, Some(0.01))], &kit, Some(&kit)).unwrap();
        assert_eq!(joined.len(), points.len() + 2);
        assert_eq!(joined[points.len()], (1.5, Some(0.1), Place::Listed));
        // one that is already a check point adds nothing
        let again = with_listed(points.clone(), &[(points[5].0, points[5].1)], &kit, Some(&kit)).unwrap();
        assert_eq!(again, points);
        // the grid's ends are within, a point past either end on either axis is not
        assert!(with_listed(points.clone(), &[(0.01, Some(1.5))], &kit, Some(&kit)).is_ok());
        for bad in [(1.6, Some(0.1)), (0.005, Some(0.1)), (0.1, Some(1.51)), (0.1, Some(0.009)), (0.1, None)] {
            assert!(with_listed(points.clone(), &[bad], &kit, Some(&kit)).is_err(), "{bad:?}");
        }
        let pulse = check_points(&kit, None).unwrap();
        assert_eq!(with_listed(pulse.clone(), &[(0.3, None)], &kit, None).unwrap().len(), 3);
        assert!(with_listed(pulse, &[(0.3, Some(0.1))], &kit, None).is_err());
    }

    #[test]
    fn wider_edge_in_either_order() {
        let a = Ok(Found { value: 1.0e-10, resolution: 0.3e-12 });
        let b = Ok(Found { value: 1.2e-10, resolution: 0.1e-12 });
        for (x, y) in [(a.clone(), b.clone()), (b.clone(), a.clone())] {
            let found = wider(x, y).unwrap();
            assert_eq!(found.value, 1.2e-10);
            assert_eq!(found.resolution, 0.3e-12);
        }
        assert!(wider(a.clone(), Err("no bracket".into())).is_err());
        assert!(wider(Err("no bracket".into()), a).is_err());
    }

    #[test]
    fn stop_lies_off_whole_and_half_steps() {
        let stop = past_stop(0.5e-12, 1.0003e-9);
        let steps = stop / 0.5e-12;
        assert!((steps - 2001.3).abs() < 1e-6, "{steps}");
        assert!(past_stop(0.5e-12, 1.0e-9) > 1.0e-9);
    }

    #[test]
    fn band_holds_the_margin_at_its_ends() {
        // 0.8 of the bar, the bar taken at the figure: 5% of it or a floor of 2
        let (foot, top) = band(100.0, 5.0, 2.0, 0.8);
        assert!((top - 100.0 / 0.96).abs() < 1e-9, "{top}");
        assert!((foot - 100.0 / 1.04).abs() < 1e-9, "{foot}");
        for end in [foot, top] {
            assert!((error_ratio_at(100.0, end) - 0.8).abs() < 1e-9);
        }
        // just inside and just past either end
        assert!(error_ratio_at(100.0, top - 1e-6) < 0.8 && error_ratio_at(100.0, top + 1e-6) > 0.8);
        assert!(error_ratio_at(100.0, foot + 1e-6) < 0.8 && error_ratio_at(100.0, foot - 1e-6) > 0.8);
        // a negative hold, and a figure under the floor
        let (foot, top) = band(-140.0, 5.0, 2.0, 0.8);
        assert!((top + 140.0 / 1.04).abs() < 1e-9 && (foot + 140.0 / 0.96).abs() < 1e-9, "{foot} {top}");
        let (foot, top) = band(1.0, 5.0, 2.0, 0.8);
        assert!((foot + 0.6).abs() < 1e-12 && (top - 2.6).abs() < 1e-12, "{foot} {top}");
    }

    fn error_ratio_at(model: f64, figure: f64) -> f64 {
        crate::char::error_ratio(model, figure, 5.0, 2.0)
    }

    #[test]
    fn band_verdict_over_the_output_edges() {
        let inside = Ok((true, false));
        let above = Ok((false, false));
        let below = Ok((true, true));
        assert_eq!(within_band(&[inside.clone()]), Ok(true));
        assert_eq!(within_band(&[above.clone()]), Ok(false));
        assert_eq!(within_band(&[below.clone()]), Ok(false));
        // the wider edge sets a pulse width: inside with one edge below, in either order
        assert_eq!(within_band(&[inside.clone(), below.clone()]), Ok(true));
        assert_eq!(within_band(&[below.clone(), inside.clone()]), Ok(true));
        assert_eq!(within_band(&[inside.clone(), above.clone()]), Ok(false));
        assert_eq!(within_band(&[above, inside.clone()]), Ok(false));
        assert_eq!(within_band(&[below.clone(), below]), Ok(false));
        assert!(within_band(&[inside.clone(), Err("deck failed".into())]).is_err());
        assert!(within_band(&[Err("deck failed".into()), inside]).is_err());
        assert!(within_band(&[]).is_err());
    }

    #[test]
    fn crossings() {
        let wave = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.8), (3.0, 1.8), (4.0, 0.0)];
        assert!((crossing(&wave, 0.9, true).unwrap() - 1.5).abs() < 1e-12);
        assert!((crossing(&wave, 0.45, false).unwrap() - 3.75).abs() < 1e-12);
        assert!(crossing(&wave, 2.0, true).is_err());
    }

    #[test]
    fn pulses_full_and_cut() {
        // 1 s ramps: a 3 s pulse reaches the rail, a 0.5 s pulse peaks at 0.75 of it
        let rising = [(0.0, 0.0), (1.0, 1.8)];
        let wide = pulse(&rising, &[(3.0, 1.8), (4.0, 0.0)]);
        assert_eq!(wide, vec![(0.0, 0.0), (1.0, 1.8), (3.0, 1.8), (4.0, 0.0)]);
        let narrow = pulse(&rising, &[(0.5, 1.8), (1.5, 0.0)]);
        assert_eq!(narrow.len(), 5);
        let peak = narrow.iter().map(|p| p.1).fold(0.0, f64::max);
        assert!((peak - 0.75 * 1.8).abs() < 1e-12, "{narrow:?}");
        assert!((crossing(&narrow, 0.9, true).unwrap() - 0.5).abs() < 1e-12);
        assert!((crossing(&narrow, 0.9, false).unwrap() - 1.0).abs() < 1e-12);
        assert_eq!(narrow.last().unwrap().1, 0.0);
    }

    fn reading(start: f64, settled: f64, probe: f64) -> Reading {
        Reading { start, settled, probe: Some(probe) }
    }

    #[test]
    fn capture_rule() {
        let vdd = 1.8;
        // rising Q: crossed at the degraded time and stored
        assert!(judge(Kind::Setup, true, &reading(0.0, 1.8, 0.91), vdd, 0.9, 10.0).unwrap());
        assert!(!judge(Kind::Setup, true, &reading(0.0, 1.8, 0.89), vdd, 0.9, 10.0).unwrap());
        // crossed but fell back
        assert!(!judge(Kind::Setup, true, &reading(0.0, 1.61, 1.0), vdd, 0.9, 10.0).unwrap());
        assert!(judge(Kind::Pulse, true, &reading(0.0, 1.63, 1.0), vdd, 0.9, 10.0).unwrap());
        // falling Q
        assert!(judge(Kind::Pulse, false, &reading(1.8, 0.0, 0.89), vdd, 0.9, 10.0).unwrap());
        assert!(!judge(Kind::Pulse, false, &reading(1.8, 0.0, 0.91), vdd, 0.9, 10.0).unwrap());
        // a start away from the old rail, or a missing reading, has no verdict
        assert!(judge(Kind::Setup, true, &reading(0.19, 1.8, 1.0), vdd, 0.9, 10.0).is_err());
        assert!(judge(Kind::Setup, false, &reading(1.61, 0.0, 0.0), vdd, 0.9, 10.0).is_err());
        assert!(judge(Kind::Setup, true, &reading(0.0, 1.8, f64::NAN), vdd, 0.9, 10.0).is_err());
        let none = Reading { start: 0.0, settled: 1.8, probe: None };
        assert!(judge(Kind::Setup, true, &none, vdd, 0.9, 10.0).is_err());
    }

    #[test]
    fn glitch_rule() {
        let vdd = 1.8;
        // 10% of 1.8 V is 0.18 V, either way
        assert!(judge(Kind::Hold, true, &reading(0.0, 0.0, 0.179), vdd, 0.9, 10.0).unwrap());
        assert!(!judge(Kind::Hold, true, &reading(0.0, 0.0, 0.181), vdd, 0.9, 10.0).unwrap());
        assert!(judge(Kind::Hold, false, &reading(1.8, 1.8, 1.621), vdd, 0.9, 10.0).unwrap());
        assert!(!judge(Kind::Hold, false, &reading(1.8, 1.8, 1.619), vdd, 0.9, 10.0).unwrap());
        // overshoot away from the new level is no glitch
        assert!(judge(Kind::Hold, false, &reading(1.8, 1.8, 1.84), vdd, 0.9, 10.0).unwrap());
        assert!(judge(Kind::Hold, true, &reading(0.0, 0.0, f64::NAN), vdd, 0.9, 10.0).is_err());
    }
}
