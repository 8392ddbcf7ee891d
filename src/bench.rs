// ---------------------------------------------------------------------------
// bench.rs : stimulus and deck framing of one cell
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};

use crate::deck::{seconds, Bench};
use crate::kit::shipped::Shipped;
use crate::kit::{self, bins, process, Paths, Section, Subckt};
use crate::spec::{self, Bars, CellEntry, Spec};
use crate::spice::Runner;

// ---------------------------------------------------------------------------
// Run set-up
// ---------------------------------------------------------------------------

pub struct Setup {
    pub root: PathBuf,
    pub build: PathBuf,
    pub spec: Spec,
    pub cells: Vec<CellEntry>,
    pub paths: Paths,
    pub shipped: Shipped,
    pub section: Section,
    pub runner: Runner,
    pub bars: Bars,
}

pub fn setup(root: &Path, build: &Path, cell_list: &Path) -> Result<Setup> {
    let spec = spec::read_spec(&root.join("spec/limits.toml"))?;
    let cells = spec::read_cells(cell_list)?;
    let paths = Paths::from_spec(&spec)?;
    let shipped = kit::shipped::read(&paths.liberty)?;
    if (shipped.nom_voltage - spec.corner().voltage).abs() > 1e-9 || (shipped.nom_temperature - spec.corner().temperature).abs() > 1e-9 {
        bail!(
            "shipped library is at {} V {} C, the spec's corner at {} V {} C",
            shipped.nom_voltage, shipped.nom_temperature, spec.corner().voltage, spec.corner().temperature
        );
    }
    let section = kit::read_section(&paths.models, &spec.corner().section)?;
    let runner = Runner::new(build)?;
    let bars = spec::read_bars(&root.join("signoff/epav.limits.toml"))?;
    Ok(Setup { root: root.to_path_buf(), build: build.to_path_buf(), spec, cells, paths, shipped, section, runner, bars })
}

/// The bench of one cell: its include set with the device files cut to the
/// cell's bins, supplies and the drawn-once copy of the FET parameter file in
/// the build folder.
pub fn cell_bench(context: &Setup, subckt: &Subckt) -> Result<Bench> {
    let usages = bins::usages(&[subckt])?;
    let models = bins::prune(&kit::include_set(&context.section, &subckt.models())?, &usages, &context.build)?;
    let files = kit::include_closure(&models)?;
    let drawn_once = write_drawn_once(&context.build, &process::fet_parameters(&models)?)?;
    let mut supplies = Vec::new();
    for port in &subckt.ports {
        if let Some(volts) = context.shipped.voltage_map.get(port) {
            supplies.push((port.clone(), *volts));
        }
    }
    Ok(Bench {
        cell: subckt.name.clone(),
        netlist: subckt.text.clone(),
        ports: subckt.ports.clone(),
        models,
        files,
        drawn_once,
        params: context.section.params.clone(),
        supplies,
        vdd: context.spec.corner().voltage,
        temperature: context.spec.corner().temperature,
        templates: context.root.join("decks"),
    })
}

/// Folder of the drawn-once copy, under the build folder.
pub const MODELS_FOLDER: &str = "models";

/// Writes the drawn-once copy of the kit's FET parameter file, unless the
/// same text is there. Benches of several cells are built at once, so the
/// file is written under a name of its own and renamed into place.
pub fn write_drawn_once(build: &Path, kit_file: &Path) -> Result<PathBuf> {
    let kit_text = fs::read_to_string(kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
    let text = process::draw_once(&kit_text, kit_file).with_context(|| kit_file.display().to_string())?;
    let folder = build.join(MODELS_FOLDER);
    fs::create_dir_all(&folder)?;
    let folder = fs::canonicalize(&folder)?;
    let stem = kit_file.file_stem().and_then(|s| s.to_str()).ok_or_else(|| anyhow!("{} has no file name", kit_file.display()))?;
    let path = folder.join(format!("{stem}{}", process::DRAWN_ONCE_SUFFIX));
    if fs::read_to_string(&path).ok().as_deref() != Some(text.as_str()) {
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let staged = folder.join(format!(".{stem}.{}.{count}", std::process::id()));
        fs::write(&staged, &text)?;
        fs::rename(&staged, &path)?;
    }
    Ok(path)
}

// ---------------------------------------------------------------------------
// Monte Carlo switches and model includes
// ---------------------------------------------------------------------------

/// The kit's Monte Carlo switches of one deck: process (global) and mismatch (local).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Switches {
    pub process: u8,
    pub mismatch: u8,
}

impl Switches {
    pub const OFF: Switches = Switches { process: 0, mismatch: 0 };
}

/// Model lines of one deck, and every file they read for the cache key.
#[derive(Clone, Debug, PartialEq)]
pub struct Models {
    pub text: String,
    pub files: Vec<PathBuf>,
}

/// The model include set of every bench: the section's parameters with both
/// switches set, then its includes. With the process switch on, the drawn-once
/// copy stands in for the kit's FET parameter file, because ngspice draws the
/// kit's process terms again at every device that references them. A frozen
/// die file stands in for it with the process switch off.
pub fn models(bench: &Bench, switches: Switches, die: Option<&Path>) -> Result<Models> {
    let kit_file = process::fet_parameters(&bench.models)?;
    let stand_in = match (switches.process, die) {
        (0, None) => None,
        (0, Some(die)) => {
            let text = fs::read_to_string(die).with_context(|| format!("reading die file {}", die.display()))?;
            let kit_text = fs::read_to_string(&kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
            let terms = process::terms(&kit_text).with_context(|| kit_file.display().to_string())?;
            process::read_frozen(&text, &terms).with_context(|| format!("die file {}", die.display()))?;
            Some(die.to_path_buf())
        }
        (_, None) => {
            ensure!(
                bench.drawn_once != kit_file,
                "{}: the process switch is on over the kit's own {}, which draws each device apart",
                bench.cell,
                kit_file.display()
            );
            let kit_text = fs::read_to_string(&kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
            let text = fs::read_to_string(&bench.drawn_once).with_context(|| format!("reading {}", bench.drawn_once.display()))?;
            ensure!(
                text == process::draw_once(&kit_text, &kit_file)?,
                "{}: {} is not the drawn-once copy of {}, so the process switch stays off over it",
                bench.cell,
                bench.drawn_once.display(),
                kit_file.display()
            );
            Some(bench.drawn_once.clone())
        }
        (_, Some(die)) => bail!("{}: die file {} with the process switch on", bench.cell, die.display()),
    };

    let mut text = kit::switch_lines(&bench.params, switches.process, switches.mismatch).with_context(|| bench.cell.clone())?;
    for path in &bench.models {
        let path = match &stand_in {
            Some(file) if *path == kit_file => file,
            _ => path,
        };
        text += &format!(".include \"{}\"\n", path.display());
    }
    let mut files = bench.files.clone();
    if let Some(file) = stand_in {
        let place = files.iter().position(|f| *f == kit_file).ok_or_else(|| anyhow!("{} is not among the model files", kit_file.display()))?;
        files[place] = file;
    }
    Ok(Models { text, files })
}

// ---------------------------------------------------------------------------
// Sample step
// ---------------------------------------------------------------------------

/// Largest step of a Monte Carlo deck as a share of the output 20-80% time.
pub const SAMPLE_STEP_FRACTION: f64 = 0.05;
/// Largest step of a Monte Carlo deck. At slew 1.5 ns and load 0.78 pF the
/// fraction alone gave 75 ps, and the rise transition sigma of clkinvkapwr_4
/// there moved by 0.22 ps against the table step with the same seeds.
pub const STEP_CAP: f64 = 20e-12;
/// Share of the nominal delay and output 20-80% time that a Monte Carlo
/// window runs past its input ramp. Samples move by a few sigma, a few percent
/// of the delay, so the nominal table's doubled window is not needed.
pub const WINDOW_SHARE: f64 = 1.3;

/// The sample step: a share of the output 20-80% time, at most STEP_CAP and at
/// most the input 20-80% time. A step longer than the input's own edge left a
/// draw-explained step error of 0.27 ps in the cell_rise of isobufsrc_2 at slew
/// 0.01 ns and load 0.143 pF (20 ps against 0.2 ps, 50 seeds), and 0.025 ps at
/// 10 ps.
pub fn sample_step(input_2080: f64, output_2080: f64) -> f64 {
    (SAMPLE_STEP_FRACTION * output_2080).min(STEP_CAP).min(input_2080)
}

// ---------------------------------------------------------------------------
// Times
// ---------------------------------------------------------------------------

/// Start of the measured edge.
pub const EDGE_START: f64 = 0.2e-9;
/// Settling time around the latch's preparatory edges.
pub const LATCH_SETTLE: f64 = 0.4e-9;

// ---------------------------------------------------------------------------
// Waveforms
// ---------------------------------------------------------------------------

pub type Pwl = Vec<(f64, f64)>;

/// Breakpoints of one input ramp from `start`, per the library's driver waveform.
pub fn ramp(shipped: &Shipped, vdd: f64, slew_ns: f64, start: f64, rise: bool) -> Pwl {
    shipped
        .waveform
        .points(slew_ns)
        .into_iter()
        .map(|(time, fraction)| {
            let volts = if rise { fraction * vdd } else { (1.0 - fraction) * vdd };
            (start + time * shipped.time_unit_ns * 1e-9, volts)
        })
        .collect()
}

/// Time from the first to the last breakpoint of one ramp, in seconds. The
/// header is read only if its driver waveform has points, so this has them.
pub fn ramp_length(shipped: &Shipped, slew_ns: f64) -> f64 {
    let points = shipped.waveform.points(slew_ns);
    match (points.first(), points.last()) {
        (Some(first), Some(last)) => (last.0 - first.0) * shipped.time_unit_ns * 1e-9,
        _ => f64::NAN,
    }
}

pub fn rail(vdd: f64, high: bool) -> f64 {
    if high {
        vdd
    } else {
        0.0
    }
}

/// Constant waveforms of the side inputs.
pub fn side_levels(levels: &BTreeMap<String, bool>, vdd: f64) -> BTreeMap<String, Pwl> {
    levels.iter().map(|(pin, high)| (pin.clone(), vec![(0.0, rail(vdd, *high))])).collect()
}

/// One edge of the switching input from the opposite rail, starting at EDGE_START.
pub fn input_edge(shipped: &Shipped, vdd: f64, slew_ns: f64, rise: bool) -> Pwl {
    let mut wave = vec![(0.0, rail(vdd, !rise))];
    wave.extend(ramp(shipped, vdd, slew_ns, EDGE_START, rise));
    wave
}

/// The latch's write sequence: enable high with the old data, enable low, the new
/// data, then the measured enable edge at `slew_ns`. Preparatory edges take the
/// fastest slew. Returns the enable and data waveforms and the measured edge's start.
pub fn latch_write(shipped: &Shipped, vdd: f64, fastest: f64, slew_ns: f64, new: bool) -> (Pwl, Pwl, f64) {
    let fast = ramp_length(shipped, fastest);
    let close = EDGE_START;
    let change = close + fast + LATCH_SETTLE;
    let edge = change + fast + LATCH_SETTLE;
    let mut enable = vec![(0.0, vdd)];
    enable.extend(ramp(shipped, vdd, fastest, close, false));
    enable.extend(ramp(shipped, vdd, slew_ns, edge, true));
    let mut data = vec![(0.0, rail(vdd, !new))];
    data.extend(ramp(shipped, vdd, fastest, change, new));
    (enable, data, edge)
}

/// Expected output of the write-and-hold sequence at each probe.
pub const LATCH_SEQUENCE: [(bool, bool, bool); 8] = [
    // enable, data, output
    (true, false, false),
    (true, true, true),
    (false, true, true),
    (false, false, true),
    (true, false, false),
    (false, false, false),
    (false, true, false),
    (true, true, true),
];

/// Enable and data waveforms of the write-and-hold sequence, one step each `step`
/// seconds with `edge` second ramps.
pub fn latch_sequence(vdd: f64, step: f64, edge: f64) -> (Pwl, Pwl) {
    let mut enable = Vec::new();
    let mut data = Vec::new();
    for (k, (e, d, _)) in LATCH_SEQUENCE.iter().enumerate() {
        let start = k as f64 * step;
        if k == 0 {
            enable.push((0.0, rail(vdd, *e)));
            data.push((0.0, rail(vdd, *d)));
        } else {
            let (e0, d0, _) = LATCH_SEQUENCE[k - 1];
            enable.extend([(start, rail(vdd, e0)), (start + edge, rail(vdd, *e))]);
            data.extend([(start, rail(vdd, d0)), (start + edge, rail(vdd, *d))]);
        }
    }
    (enable, data)
}

// ---------------------------------------------------------------------------
// Deck framing
// ---------------------------------------------------------------------------

/// Step and stop time of one transient, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Window {
    pub step: f64,
    pub stop: f64,
}

impl Window {
    /// Stop time on a whole number of steps. ngspice can fail with "timestep too
    /// small" on the last step of a run whose stop falls just past a step.
    pub fn aligned_stop(&self) -> f64 {
        (self.stop / self.step).ceil() * self.step
    }
}

pub struct Deck {
    pub text: String,
    pub names: Vec<String>,
    pub edges: Vec<f64>,
}

/// The device under test as the framing sees it: name and signal pins.
pub struct Dut {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
}

/// How a deck moves from one transient to the next.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Framing {
    /// Breakpoints and loads are parameters, set by `alterparam` and a `reset`.
    Parameters,
    /// Sources and load capacitors are changed in place by `alter`, with no
    /// `reset`, so a sample's mismatch draws hold over every point.
    Alter,
}

/// One transient of a deck: its input waveforms, load, and the point template's fields.
pub struct Block {
    pub waves: BTreeMap<String, Pwl>,
    pub load: f64,
    pub template: &'static str,
    pub fields: BTreeMap<&'static str, String>,
    pub names: Vec<String>,
}

fn param(pin: &str, what: char, k: usize) -> String {
    format!("{}_{what}{k}", pin.to_ascii_lowercase())
}

/// Extra text of one deck beyond its blocks.
pub struct Frame {
    pub sample: usize,
    pub seed: u64,
    /// The model section's `.param` lines and includes.
    pub models: String,
    pub framing: Framing,
    /// Control lines before the first transient.
    pub preamble: String,
}

impl Frame {
    /// Sample 0 with both Monte Carlo switches off.
    pub fn nominal(bench: &Bench, seed: u64) -> Result<Frame> {
        let models = models(bench, Switches::OFF, None)?;
        Ok(Frame { sample: 0, seed, models: models.text, framing: Framing::Parameters, preamble: String::new() })
    }
}

/// A deck of one sample from its blocks. Every input is a PWL source whose
/// breakpoints change before each transient.
pub fn frame(bench: &Bench, dut: &Dut, shipped: &Shipped, blocks: &[Block], settings: &Frame) -> Result<Deck> {
    let first = blocks.first().ok_or_else(|| anyhow!("{}: a deck without points", dut.name))?;
    let breakpoints = blocks.iter().flat_map(|b| b.waves.values().map(Vec::len)).max().unwrap_or(1);
    let farads = |load: f64| load * 1e-12 * shipped.cap_unit_pf;

    // pad every waveform to the same breakpoint count
    let padded = |block: &Block, pin: &str| -> Result<Pwl> {
        let mut wave = block.waves.get(pin).cloned().ok_or_else(|| anyhow!("{}: no waveform for {pin}", dut.name))?;
        let (mut time, volts) = *wave.last().ok_or_else(|| anyhow!("{}: empty waveform for {pin}", dut.name))?;
        while wave.len() < breakpoints {
            time += 1e-12;
            wave.push((time, volts));
        }
        Ok(wave)
    };
    let pairs = |wave: &Pwl| -> String { wave.iter().map(|(time, volts)| format!(" {} {volts}", seconds(*time))).collect() };

    let mut sources = String::new();
    let mut defaults = String::new();
    for pin in &dut.inputs {
        let wave = padded(first, pin)?;
        match settings.framing {
            Framing::Parameters => {
                let mut pwl = String::new();
                for (k, (time, volts)) in wave.iter().enumerate() {
                    write!(pwl, " '{}' '{}'", param(pin, 't', k), param(pin, 'v', k))?;
                    writeln!(defaults, ".param {}={} {}={}", param(pin, 't', k), seconds(*time), param(pin, 'v', k), volts)?;
                }
                writeln!(sources, "v{pin} {pin} 0 pwl({pwl} )")?;
            }
            Framing::Alter => writeln!(sources, "v{pin} {pin} 0 pwl({} )", pairs(&wave))?,
        }
    }
    sources += &defaults;

    let mut loads = String::new();
    for pin in &dut.outputs {
        match settings.framing {
            Framing::Parameters => {
                writeln!(loads, "c{pin} {pin} 0 'load_{}'", pin.to_ascii_lowercase())?;
                writeln!(loads, ".param load_{}={}", pin.to_ascii_lowercase(), farads(first.load))?;
            }
            Framing::Alter => writeln!(loads, "c{pin} {pin} 0 {}", farads(first.load))?,
        }
    }

    let mut text = settings.preamble.clone();
    let mut names = Vec::new();
    for block in blocks {
        let mut alter = String::new();
        for pin in &dut.inputs {
            let wave = padded(block, pin)?;
            match settings.framing {
                Framing::Parameters => {
                    for (k, (time, volts)) in wave.iter().enumerate() {
                        writeln!(alter, "alterparam {}={}", param(pin, 't', k), seconds(*time))?;
                        writeln!(alter, "alterparam {}={}", param(pin, 'v', k), volts)?;
                    }
                }
                Framing::Alter => writeln!(alter, "alter @v{pin}[pwl] = [{} ]", pairs(&wave))?,
            }
        }
        for pin in &dut.outputs {
            match settings.framing {
                Framing::Parameters => writeln!(alter, "alterparam load_{}={}", pin.to_ascii_lowercase(), farads(block.load))?,
                Framing::Alter => writeln!(alter, "alter c{pin} {}", farads(block.load))?,
            }
        }
        if settings.framing == Framing::Parameters {
            alter += "reset\n";
        }
        let mut fields = block.fields.clone();
        fields.insert("alter", alter.trim_end().to_string());
        text += &bench.template(block.template)?.fill(&fields)?;
        names.extend(block.names.iter().cloned());
    }

    let values = BTreeMap::from([
        ("cell", dut.name.clone()),
        ("sample", settings.sample.to_string()),
        ("seed", settings.seed.to_string()),
        ("models", settings.models.clone()),
        ("netlist", bench.netlist.clone()),
        ("temperature", format!("{}", bench.temperature)),
        ("supplies", bench.supplies_text()),
        ("inputs", sources),
        ("ports", bench.ports.join(" ")),
        ("loads", loads),
        ("points", text),
    ]);
    let text = bench.template("arc.sp")?.fill(&values)?;
    Ok(Deck { text, names, edges: Vec::new() })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sequence_follows_its_table() {
        let (enable, data) = latch_sequence(1.8, 1.0, 0.1);
        assert_eq!(enable.len(), 1 + 2 * (LATCH_SEQUENCE.len() - 1));
        assert_eq!(enable[0], (0.0, 1.8));
        assert_eq!(data[0], (0.0, 0.0));
        // step 2 closes the enable, step 3 changes the data
        assert_eq!(enable[3], (2.0, 1.8));
        assert_eq!(enable[4], (2.1, 0.0));
        assert_eq!(data[5], (3.0, 1.8));
        assert_eq!(data[6], (3.1, 0.0));
    }

    #[test]
    fn sample_step_just_past_each_bound() {
        let ps = 1e-12;
        // output share, just under and past the cap
        assert!((sample_step(100.0 * ps, 300.0 * ps) - 15.0 * ps).abs() < 1e-18);
        assert!((sample_step(100.0 * ps, 400.0 * ps) - 20.0 * ps).abs() < 1e-18);
        assert!((sample_step(100.0 * ps, 400.4 * ps) - 20.0 * ps).abs() < 1e-18);
        assert!((sample_step(100.0 * ps, 399.6 * ps) - 19.98 * ps).abs() < 1e-18);
        // the input edge, just under and past the output share
        assert!((sample_step(10.0 * ps, 300.0 * ps) - 10.0 * ps).abs() < 1e-18);
        assert!((sample_step(15.1 * ps, 300.0 * ps) - 15.0 * ps).abs() < 1e-18);
        assert!((sample_step(14.9 * ps, 300.0 * ps) - 14.9 * ps).abs() < 1e-18);
    }

    #[test]
    fn aligned_stop_is_whole_steps() {
        let window = Window { step: 0.3, stop: 1.0 };
        assert!((window.aligned_stop() - 1.2).abs() < 1e-12);
    }
}
