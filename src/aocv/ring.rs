// ---------------------------------------------------------------------------
// aocv/ring.rs : ring oscillator of one inverting cell
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{anyhow, bail, ensure, Context, Result};

use crate::bench::{self, sample_step, Switches, Window, WINDOW_SHARE};
use crate::cell::{Sense, TimingType};
use crate::chain::{self, Deck};
use crate::char::Job;
use crate::deck::{self, seconds};
use crate::kit::shipped::Thresholds;
use crate::spice::Outcome;
use crate::stats;

/// Study name that enters the deck seeds.
pub const STUDY: &str = "ring";
/// Cycles left out while the ring leaves its forced start. The alternate
/// start is close to the running waveform: in every run of the first
/// clkinvkapwr_4 ring the first cycle lay within 0.09 ps of the next four.
pub const SETTLE_CYCLES: usize = 1;
/// Cycles the period is taken over.
pub const CYCLES: usize = 4;
/// Largest share of the period by which one measured cycle may differ from
/// their mean. A settled ring repeats itself, so this bounds step jitter.
pub const SETTLED_SHARE: f64 = 0.002;
/// Largest step of the pilot run.
const PILOT_STEP: f64 = 5e-12;

/// Node `k` of the ring, the output of stage `k` and the input of stage `k + 1`.
fn node(k: usize, stages: usize) -> String {
    format!("r{}", k % stages)
}

// ---------------------------------------------------------------------------
// Conditions
// ---------------------------------------------------------------------------

/// Monte Carlo switches of a ring sample, as in the factorial's design cells.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Condition {
    Local,
    Global,
    Both,
}

impl Condition {
    pub const ALL: [Condition; 3] = [Condition::Local, Condition::Global, Condition::Both];

    pub fn name(self) -> &'static str {
        match self {
            Condition::Local => "local",
            Condition::Global => "global",
            Condition::Both => "both",
        }
    }

    /// Global runs take the drawn-once copy of the process terms, one die a deck.
    pub fn switches(self) -> Switches {
        match self {
            Condition::Local => Switches { process: 0, mismatch: 1 },
            Condition::Global => Switches { process: 1, mismatch: 0 },
            Condition::Both => Switches { process: 1, mismatch: 1 },
        }
    }

    pub fn parse(name: &str) -> Result<Condition> {
        Condition::ALL.into_iter().find(|c| c.name() == name).ok_or_else(|| anyhow!("no ring condition '{name}'"))
    }
}

/// What the ring runs.
#[derive(Clone, Debug)]
pub struct Plan {
    pub arc: usize,
    pub stages: usize,
    pub samples: usize,
    pub seed: u64,
}

/// The ring needs an odd number of inverting stages.
pub fn check_plan(job: &Job, plan: &Plan) -> Result<()> {
    ensure!(plan.stages >= 3 && plan.stages % 2 == 1, "a ring of {} stages does not oscillate; it needs an odd count of at least 3", plan.stages);
    let arc = job.cell.arcs.get(plan.arc).ok_or_else(|| anyhow!("{}: no arc {}", job.cell.name, plan.arc))?;
    ensure!(
        arc.timing_type == TimingType::Combinational && arc.sense == Sense::Negative,
        "{}: a ring stage must invert, and {} -> {} is {} {:?}",
        job.cell.name,
        arc.input,
        arc.output,
        arc.timing_type.liberty(),
        arc.sense
    );
    Ok(())
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

/// Measured edges of one run, in seconds. Stage 1 runs from node r0 to r1.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Crossings {
    /// r0 through the input thresholds.
    pub input_rise: Vec<f64>,
    pub input_fall: Vec<f64>,
    /// r1 through the output thresholds.
    pub output_rise: Vec<f64>,
    pub output_fall: Vec<f64>,
    /// r1 between the slew thresholds, one for each output edge.
    pub rise_transition: Vec<f64>,
    pub fall_transition: Vec<f64>,
}

/// Crossings measured in every ring deck.
pub const CROSSINGS: usize = SETTLE_CYCLES + CYCLES + 1;

const SERIES: [&str; 6] = ["ir", "if", "or", "of", "tr", "tf"];

/// Measure lines of the first `count` edges of each series, and their names.
pub fn measures(t: &Thresholds, vdd: f64, count: usize) -> (String, Vec<String>) {
    let (input, output) = (node(0, 2), node(1, 2));
    let mut text = String::new();
    let mut names = Vec::new();
    for m in 1..=count {
        let lines = [
            format!("meas tran ir{m} when v({input})={} rise={m}", t.input_rise * vdd),
            format!("meas tran if{m} when v({input})={} fall={m}", t.input_fall * vdd),
            format!("meas tran or{m} when v({output})={} rise={m}", t.output_rise * vdd),
            format!("meas tran of{m} when v({output})={} fall={m}", t.output_fall * vdd),
            format!("meas tran tr{m} trig v({output}) val={} rise={m} targ v({output}) val={} rise={m}", t.slew_lower_rise * vdd, t.slew_upper_rise * vdd),
            format!("meas tran tf{m} trig v({output}) val={} fall={m} targ v({output}) val={} fall={m}", t.slew_upper_fall * vdd, t.slew_lower_fall * vdd),
        ];
        for line in lines {
            let _ = writeln!(text, "{line}");
        }
        names.extend(SERIES.iter().map(|s| format!("{s}{m}")));
    }
    (text, names)
}

/// A ring deck under `switches`, or nominal with both off.
pub fn deck(job: &Job, plan: &Plan, window: &Window, label: &str, sample: usize, seed: u64, switches: Switches) -> Result<Deck> {
    check_plan(job, plan)?;
    let mut stages = String::new();
    let mut start = Vec::new();
    for k in 0..plan.stages {
        let line = chain::instance_line(job, plan.arc, &chain::stage(k + 1), &node(k, plan.stages), &node(k + 1, plan.stages))?;
        writeln!(stages, "{line}")?;
        start.push(format!("v({})={}", node(k, plan.stages), bench::rail(job.bench.vdd, k % 2 == 1)));
    }
    let (lines, names) = measures(&job.shipped.thresholds, job.bench.vdd, CROSSINGS);
    let models = bench::models(job.bench, switches, None)?;
    let values = BTreeMap::from([
        ("cell", job.cell.name.clone()),
        ("count", plan.stages.to_string()),
        ("condition", label.to_string()),
        ("sample", sample.to_string()),
        ("seed", seed.to_string()),
        ("models", models.text),
        ("netlist", job.bench.netlist.clone()),
        ("temperature", format!("{}", job.bench.temperature)),
        ("supplies", job.bench.supplies_text()),
        ("inputs", chain::side_sources(job, plan.arc, 0)?),
        ("stages", stages),
        ("start", start.join(" ")),
        ("step", seconds(window.step)),
        ("stop", seconds(window.aligned_stop())),
        ("measures", lines),
    ]);
    let text = job.bench.template("ring.sp")?.fill(&values)?;
    Ok(Deck { text, names, files: models.files })
}

/// The crossings of one run.
pub fn read(outcome: &Outcome, count: usize) -> Result<Crossings> {
    let series = |name: &str| (1..=count).map(|m| outcome.get(&format!("{name}{m}"))).collect::<Result<Vec<f64>>>();
    Ok(Crossings {
        input_rise: series("ir")?,
        input_fall: series("if")?,
        output_rise: series("or")?,
        output_fall: series("of")?,
        rise_transition: series("tr")?,
        fall_transition: series("tf")?,
    })
}

// ---------------------------------------------------------------------------
// Measure
// ---------------------------------------------------------------------------

/// One ring run, in seconds: the period and stage 1's delays and output transitions.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measure {
    pub period: f64,
    /// Output rising, input falling.
    pub rise_delay: f64,
    pub fall_delay: f64,
    /// Output 20-80% time, before the library's slew derate.
    pub rise_transition: f64,
    pub fall_transition: f64,
}

fn increasing(name: &str, values: &[f64], needed: usize) -> Result<()> {
    ensure!(values.len() >= needed, "{name}: {} crossings, {needed} needed", values.len());
    if let Some(k) = values.iter().position(|v| !v.is_finite()) {
        bail!("{name}: crossing {} is {}", k + 1, values[k]);
    }
    if let Some(k) = values.windows(2).position(|w| w[1] <= w[0]) {
        bail!("{name}: crossing {} at {:.6e} s does not follow crossing {} at {:.6e} s", k + 2, values[k + 1], k + 1, values[k]);
    }
    Ok(())
}

/// Mean delay from each trigger inside [start, end) to the first target after it.
fn stage_delay(triggers: &[f64], targets: &[f64], start: f64, end: f64, period: f64) -> Result<f64> {
    let mut delays = Vec::new();
    for &trigger in triggers.iter().filter(|&&t| t >= start && t < end) {
        let target = targets.iter().copied().find(|&t| t > trigger).ok_or_else(|| anyhow!("no output edge follows the input edge at {trigger:.6e} s"))?;
        let delay = target - trigger;
        ensure!(delay < 0.5 * period, "a stage delay of {delay:.4e} s is not below half the period {period:.4e} s");
        delays.push(delay);
    }
    ensure!(!delays.is_empty(), "no input edge between {start:.6e} and {end:.6e} s");
    Ok(delays.iter().sum::<f64>() / delays.len() as f64)
}

/// Mean transition of the output edges inside [start, end).
fn transition(edges: &[f64], transitions: &[f64], start: f64, end: f64, period: f64) -> Result<f64> {
    let chosen: Vec<f64> = edges.iter().zip(transitions).filter(|(&t, _)| t >= start && t < end).map(|(_, &s)| s).collect();
    ensure!(!chosen.is_empty(), "no output edge between {start:.6e} and {end:.6e} s");
    for &value in &chosen {
        ensure!(value.is_finite() && value > 0.0 && value < 0.5 * period, "an output transition of {value:.4e} s does not lie inside half the period {period:.4e} s");
    }
    Ok(chosen.iter().sum::<f64>() / chosen.len() as f64)
}

/// The period over `cycles` cycles after `settle`, each cycle held to their
/// mean within SETTLED_SHARE, and stage 1's delays and transitions over them.
pub fn evaluate(crossings: &Crossings, settle: usize, cycles: usize) -> Result<Measure> {
    ensure!(cycles >= 1, "a period needs at least one cycle");
    let needed = settle + cycles + 1;
    increasing("input rise", &crossings.input_rise, needed)?;
    increasing("input fall", &crossings.input_fall, needed)?;
    increasing("output rise", &crossings.output_rise, needed)?;
    increasing("output fall", &crossings.output_fall, needed)?;
    ensure!(
        crossings.rise_transition.len() == crossings.output_rise.len() && crossings.fall_transition.len() == crossings.output_fall.len(),
        "each output edge needs its transition"
    );

    let rises = &crossings.input_rise;
    let (start, end) = (rises[settle], rises[settle + cycles]);
    let period = (end - start) / cycles as f64;
    for j in settle..settle + cycles {
        let cycle = rises[j + 1] - rises[j];
        ensure!(
            (cycle - period).abs() <= SETTLED_SHARE * period,
            "cycle {} lasts {:.4e} s against a mean of {:.4e} s over cycles {} to {}, so the ring has not settled",
            j + 1,
            cycle,
            period,
            settle + 1,
            settle + cycles
        );
    }
    Ok(Measure {
        period,
        rise_delay: stage_delay(&crossings.input_fall, &crossings.output_rise, start, end, period).context("rising output")?,
        fall_delay: stage_delay(&crossings.input_rise, &crossings.output_fall, start, end, period).context("falling output")?,
        rise_transition: transition(&crossings.output_rise, &crossings.rise_transition, start, end, period).context("rising output")?,
        fall_transition: transition(&crossings.output_fall, &crossings.fall_transition, start, end, period).context("falling output")?,
    })
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

fn run(job: &Job, plan: &Plan, window: &Window, label: &str, sample: usize, seed: u64, switches: Switches) -> Result<Measure> {
    let deck = deck(job, plan, window, label, sample, seed, switches)?;
    let outcome = job.runner.run(&deck.text, &deck.files, &deck.names)?;
    let found = read(&outcome, CROSSINGS)?;
    let measure = evaluate(&found, SETTLE_CYCLES, CYCLES)?;
    let last = [&found.input_rise, &found.input_fall, &found.output_rise, &found.output_fall]
        .iter()
        .filter_map(|series| series.last().copied())
        .fold(0.0_f64, f64::max);
    ensure!(last < window.stop, "the last crossing at {last:.6e} s lies past the run's end at {:.6e} s", window.stop);
    Ok(measure)
}

/// The sample window from a run: a step from the output transitions and a
/// stop past the last measured crossing.
fn sample_window(crossings: &Crossings, measure: &Measure) -> Window {
    let fastest = measure.rise_transition.min(measure.fall_transition);
    let slowest = measure.rise_transition.max(measure.fall_transition);
    let last = [&crossings.input_rise, &crossings.input_fall, &crossings.output_rise, &crossings.output_fall]
        .iter()
        .filter_map(|series| series.last().copied())
        .fold(0.0_f64, f64::max);
    Window { step: sample_step(fastest, fastest), stop: WINDOW_SHARE * (last + slowest) + 20e-12 }
}

/// The nominal ring at the sample window, found from a coarse pilot run that
/// allows each stage edge chain::PILOT_STAGE.
pub fn nominal(job: &Job, plan: &Plan) -> Result<(Measure, Window)> {
    let pilot = Window { step: PILOT_STEP, stop: (CROSSINGS + 1) as f64 * 2.0 * plan.stages as f64 * chain::PILOT_STAGE };
    let deck = deck(job, plan, &pilot, "pilot", 0, 1, Switches::OFF)?;
    let outcome = job.runner.run(&deck.text, &deck.files, &deck.names).context("pilot ring run")?;
    let found = read(&outcome, CROSSINGS).context("pilot ring run")?;
    let coarse = evaluate(&found, SETTLE_CYCLES, CYCLES).context("pilot ring run")?;
    let window = sample_window(&found, &coarse);
    let measure = run(job, plan, &window, "nominal", 0, 1, Switches::OFF).context("nominal ring run")?;
    Ok((measure, window))
}

/// One Monte Carlo sample of the ring.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub condition: Condition,
    pub sample: usize,
    pub seed: u64,
    pub measure: Measure,
}

/// The ring at nominal and under every condition.
#[derive(Clone, Debug)]
pub struct Study {
    pub cell: String,
    pub stages: usize,
    pub nominal: Measure,
    pub window: Window,
    pub samples: Vec<Sample>,
    pub cpu_seconds: f64,
}

pub fn seed(plan: &Plan, cell: &str, condition: Condition, sample: usize) -> u64 {
    deck::seed(plan.seed, STUDY, condition.name(), cell, sample)
}

/// Runs the nominal ring and `plan.samples` samples under each condition.
/// A sample that fails fails the whole, so no figure stands on fewer samples.
pub fn study(job: &Job, plan: &Plan) -> Result<Study> {
    check_plan(job, plan)?;
    let cpu_before = job.runner.stats.lock().unwrap().cpu_seconds;
    let (nominal, window) = nominal(job, plan)?;
    let work: Vec<(usize, usize)> = (0..Condition::ALL.len()).flat_map(|c| (0..plan.samples).map(move |s| (c, s))).collect();
    let found = chain::every_sample(&work, |c, s| {
        let condition = Condition::ALL[c];
        let seed = seed(plan, &job.cell.name, condition, s);
        let measure = run(job, plan, &window, condition.name(), s, seed, condition.switches()).with_context(|| format!("ring {} sample {s}", condition.name()))?;
        Ok(Sample { condition, sample: s, seed, measure })
    })?;
    let mut samples: Vec<Sample> = found.into_iter().map(|(_, sample)| sample).collect();
    samples.sort_by_key(|s| (s.condition, s.sample));
    Ok(Study {
        cell: job.cell.name.clone(),
        stages: plan.stages,
        nominal,
        window,
        samples,
        cpu_seconds: job.runner.stats.lock().unwrap().cpu_seconds - cpu_before,
    })
}

// ---------------------------------------------------------------------------
// Table of runs
// ---------------------------------------------------------------------------

pub const TSV_HEADER: &str = "cell\tstages\tcondition\tsample\tseed\tperiod_ps\trise_delay_ps\tfall_delay_ps\trise_transition_ps\tfall_transition_ps";

fn tsv_row(cell: &str, stages: usize, condition: &str, sample: usize, seed: &str, measure: &Measure) -> String {
    let ps = |v: f64| format!("{:.6}", v * 1e12);
    format!(
        "{cell}\t{stages}\t{condition}\t{sample}\t{seed}\t{}\t{}\t{}\t{}\t{}\n",
        ps(measure.period),
        ps(measure.rise_delay),
        ps(measure.fall_delay),
        ps(measure.rise_transition),
        ps(measure.fall_transition)
    )
}

/// Every run of the study, the nominal first, times in ps.
pub fn tsv(study: &Study) -> String {
    let mut text = format!("{TSV_HEADER}\n");
    text += &tsv_row(&study.cell, study.stages, "nominal", 0, "-", &study.nominal);
    for sample in &study.samples {
        text += &tsv_row(&study.cell, study.stages, sample.condition.name(), sample.sample, &sample.seed.to_string(), &sample.measure);
    }
    text
}

/// The runs of a study read back, times in ps.
#[derive(Clone, Debug, PartialEq)]
pub struct Runs {
    pub cell: String,
    pub stages: usize,
    pub nominal: Measure,
    /// Periods of each condition in sample order, ps.
    pub periods: Vec<(Condition, Vec<f64>)>,
}

pub fn parse_tsv(text: &str) -> Result<Runs> {
    let mut lines = text.lines().enumerate();
    let (_, header) = lines.next().ok_or_else(|| anyhow!("the ring table is empty"))?;
    ensure!(header == TSV_HEADER, "the ring table's header is '{header}', not '{TSV_HEADER}'");
    let mut found: Option<(String, usize)> = None;
    let mut nominal = None;
    let mut periods: BTreeMap<Condition, Vec<(usize, f64)>> = BTreeMap::new();
    for (number, line) in lines {
        let row = number + 1;
        let fields: Vec<&str> = line.split('\t').collect();
        ensure!(fields.len() == 10, "ring table line {row}: {} fields, 10 expected", fields.len());
        let stages: usize = fields[1].parse().with_context(|| format!("ring table line {row}: stages '{}'", fields[1]))?;
        match &found {
            None => found = Some((fields[0].to_string(), stages)),
            Some((cell, count)) => ensure!(cell == fields[0] && *count == stages, "ring table line {row}: {} of {stages} stages in a table of {cell} of {count}", fields[0]),
        }
        let number = |k: usize| -> Result<f64> {
            let value: f64 = fields[k].parse().with_context(|| format!("ring table line {row}: '{}' is not a number", fields[k]))?;
            ensure!(value.is_finite() && value > 0.0, "ring table line {row}: {value} ps is not a positive time");
            Ok(value * 1e-12)
        };
        let measure = Measure { period: number(5)?, rise_delay: number(6)?, fall_delay: number(7)?, rise_transition: number(8)?, fall_transition: number(9)? };
        let sample: usize = fields[3].parse().with_context(|| format!("ring table line {row}: sample '{}'", fields[3]))?;
        if fields[2] == "nominal" {
            ensure!(nominal.is_none(), "ring table line {row}: a second nominal run");
            nominal = Some(measure);
        } else {
            let condition = Condition::parse(fields[2]).with_context(|| format!("ring table line {row}"))?;
            periods.entry(condition).or_default().push((sample, measure.period * 1e12));
        }
    }
    let (cell, stages) = found.ok_or_else(|| anyhow!("the ring table has no runs"))?;
    ensure!(stages % 2 == 1 && stages >= 3, "the ring table holds a ring of {stages} stages, which does not oscillate");
    let nominal = nominal.ok_or_else(|| anyhow!("the ring table has no nominal run"))?;
    let mut ordered = Vec::new();
    for condition in Condition::ALL {
        let mut runs = periods.remove(&condition).ok_or_else(|| anyhow!("the ring table has no {} samples", condition.name()))?;
        runs.sort_by_key(|(s, _)| *s);
        ensure!(runs.iter().enumerate().all(|(k, (s, _))| k == *s), "the {} samples of the ring table are not numbered 0 to {}", condition.name(), runs.len() - 1);
        ordered.push((condition, runs.into_iter().map(|(_, p)| p).collect()));
    }
    Ok(Runs { cell, stages, nominal, periods: ordered })
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// The period under one condition, ps, with 95% intervals. The interval of
/// 3σ/mean and of the frequency take the mean as exact, because its relative
/// spread is that of sigma over the root of the sample count.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Summary {
    pub condition: Condition,
    pub spread: stats::Spread,
    /// GHz, from the mean period and its interval.
    pub frequency: (f64, f64, f64),
    pub ratio: (f64, f64, f64),
}

pub fn summary(condition: Condition, periods_ps: &[f64]) -> Result<Summary> {
    let spread = stats::spread(periods_ps).with_context(|| format!("ring periods under {}", condition.name()))?;
    ensure!(spread.mean_lower > 0.0, "the ring's mean period under {} is not positive", condition.name());
    let ghz = |ps: f64| 1e3 / ps;
    Ok(Summary {
        condition,
        spread,
        frequency: (ghz(spread.mean_upper), ghz(spread.mean), ghz(spread.mean_lower)),
        ratio: (3.0 * spread.sigma_lower / spread.mean, 3.0 * spread.sigma / spread.mean, 3.0 * spread.sigma_upper / spread.mean),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A settled ring of period `period` from t = 0: r0 rises at k T and falls
    /// at (k + 1/2) T, and r1 answers each after the stage delays.
    fn synthetic(period: f64, rise_delay: f64, fall_delay: f64, count: usize) -> Crossings {
        let rises: Vec<f64> = (0..count).map(|k| 1e-10 + k as f64 * period).collect();
        let falls: Vec<f64> = rises.iter().map(|t| t + 0.5 * period).collect();
        Crossings {
            output_rise: falls.iter().map(|t| t + rise_delay).collect(),
            output_fall: rises.iter().map(|t| t + fall_delay).collect(),
            input_rise: rises,
            input_fall: falls,
            rise_transition: vec![30e-12; count],
            fall_transition: vec![20e-12; count],
        }
    }

    #[test]
    fn known_period_and_stage_delays() {
        let found = evaluate(&synthetic(400e-12, 31e-12, 26e-12, CROSSINGS), SETTLE_CYCLES, CYCLES).unwrap();
        assert!((found.period - 400e-12).abs() < 1e-18);
        assert!((found.rise_delay - 31e-12).abs() < 1e-18 && (found.fall_delay - 26e-12).abs() < 1e-18);
        assert!((found.rise_transition - 30e-12).abs() < 1e-18 && (found.fall_transition - 20e-12).abs() < 1e-18);
    }

    #[test]
    fn start_up_cycles_are_left_out() {
        // the first cycles run slow, as a ring leaving its forced start
        let mut crossings = synthetic(400e-12, 31e-12, 26e-12, CROSSINGS);
        for k in 0..CROSSINGS {
            let late = 60e-12 * (SETTLE_CYCLES.saturating_sub(k)) as f64;
            crossings.input_rise[k] -= late;
        }
        let found = evaluate(&crossings, SETTLE_CYCLES, CYCLES).unwrap();
        assert!((found.period - 400e-12).abs() < 1e-18);
        // counted from the start, the same ring has not settled
        assert!(evaluate(&crossings, 0, CYCLES).unwrap_err().to_string().contains("not settled"));
    }

    #[test]
    fn one_cycle_just_past_the_settled_share() {
        let mut crossings = synthetic(400e-12, 31e-12, 26e-12, CROSSINGS);
        // one measured cycle longer and the next shorter by the same time, which leaves the mean
        let inner = SETTLE_CYCLES + 2;
        let shift = |share: f64| share * 400e-12;
        let mut inside = crossings.clone();
        inside.input_rise[inner] += shift(0.99 * SETTLED_SHARE);
        assert!(evaluate(&inside, SETTLE_CYCLES, CYCLES).is_ok());
        crossings.input_rise[inner] += shift(1.01 * SETTLED_SHARE);
        assert!(evaluate(&crossings, SETTLE_CYCLES, CYCLES).unwrap_err().to_string().contains("not settled"));
    }

    #[test]
    fn too_few_or_garbled_crossings_fail() {
        let short = synthetic(400e-12, 31e-12, 26e-12, CROSSINGS - 1);
        assert!(evaluate(&short, SETTLE_CYCLES, CYCLES).unwrap_err().to_string().contains("needed"));
        let mut garbled = synthetic(400e-12, 31e-12, 26e-12, CROSSINGS);
        garbled.output_rise[CROSSINGS - 2] = f64::NAN;
        assert!(evaluate(&garbled, SETTLE_CYCLES, CYCLES).is_err());
        let mut swapped = synthetic(400e-12, 31e-12, 26e-12, CROSSINGS);
        swapped.input_fall.swap(CROSSINGS - 2, CROSSINGS - 1);
        assert!(evaluate(&swapped, SETTLE_CYCLES, CYCLES).is_err());
        let mut wide = synthetic(400e-12, 31e-12, 26e-12, CROSSINGS);
        wide.fall_transition[SETTLE_CYCLES + 1] = 250e-12;
        assert!(format!("{:#}", evaluate(&wide, SETTLE_CYCLES, CYCLES).unwrap_err()).contains("half the period"));
    }

    #[test]
    fn a_failed_measure_fails_the_run() {
        let mut outcome = Outcome::default();
        for m in 1..=CROSSINGS {
            for name in SERIES {
                outcome.values.insert(format!("{name}{m}"), m as f64 * 1e-10);
            }
        }
        assert!(read(&outcome, CROSSINGS).is_ok());
        let last = format!("ir{CROSSINGS}");
        outcome.values.remove(&last);
        outcome.failed.insert(last.clone(), "failed".into());
        let error = read(&outcome, CROSSINGS).unwrap_err().to_string();
        assert!(error.contains(&last), "{error}");
    }

    fn table(rows: &[(&str, usize, f64)]) -> String {
        let mut text = format!("{TSV_HEADER}\nnokit_inv\t7\tnominal\t0\t-\t400\t30\t27\t31\t22\n");
        for (condition, sample, period) in rows {
            text += &format!("nokit_inv\t7\t{condition}\t{sample}\t{}\t{period}\t30\t27\t31\t22\n", 100 + sample);
        }
        text
    }

    #[test]
    fn table_round_trip_and_faults() {
        let mut rows = Vec::new();
        for condition in ["local", "global", "both"] {
            for s in 0..3 {
                rows.push((condition, s, 400.0 + s as f64));
            }
        }
        let runs = parse_tsv(&table(&rows)).unwrap();
        assert_eq!(runs.stages, 7);
        assert!((runs.nominal.period - 400e-12).abs() < 1e-20);
        assert_eq!(runs.periods[1], (Condition::Global, vec![400.0, 401.0, 402.0]));

        // an even ring, a garbled period, a missing condition and a gap in the samples
        assert!(parse_tsv(&table(&rows).replace("\t7\t", "\t8\t")).unwrap_err().to_string().contains("does not oscillate"));
        assert!(parse_tsv(&table(&rows).replacen("\t401\t", "\t4o1\t", 1)).unwrap_err().to_string().contains("not a number"));
        let local_only: Vec<_> = rows.iter().copied().filter(|r| r.0 == "local").collect();
        assert!(parse_tsv(&table(&local_only)).unwrap_err().to_string().contains("no global"));
        let gapped: Vec<_> = rows.iter().copied().filter(|r| r.1 != 1).collect();
        assert!(parse_tsv(&table(&gapped)).is_err());
        assert!(parse_tsv("").is_err());
    }

    #[test]
    fn summary_of_known_periods() {
        let found = summary(Condition::Local, &[398.0, 399.0, 400.0, 401.0, 402.0]).unwrap();
        assert!((found.spread.mean - 400.0).abs() < 1e-12);
        assert!((found.frequency.1 - 2.5).abs() < 1e-12);
        assert!(found.frequency.0 < 2.5 && found.frequency.2 > 2.5);
        assert!((found.ratio.1 - 3.0 * 2.5_f64.sqrt() / 400.0).abs() < 1e-12);
        assert!(found.ratio.0 < found.ratio.1 && found.ratio.1 < found.ratio.2);
    }
}
