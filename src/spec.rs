// ---------------------------------------------------------------------------
// spec.rs : specification figures and the cell list
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

// ---------------------------------------------------------------------------
// Signoff's arc bars
// ---------------------------------------------------------------------------

/// Bars of the between-point check: signoff's arc limits times a margin.
#[derive(Clone, Copy, Debug)]
pub struct Bars {
    pub pct: f64,
    pub ps: f64,
    pub margin: f64,
}

/// Margin under signoff's arc bar that the between-point check holds, to leave
/// room for the difference between two simulations of one point.
pub const BETWEEN_MARGIN: f64 = 0.8;

#[derive(Deserialize)]
struct SignoffLimits {
    limits: SignoffBars,
}

#[derive(Deserialize)]
struct SignoffBars {
    arc_error_pct: f64,
    arc_error_ps: f64,
}

/// A locked signoff limits file: its kind, kit, corners and bars.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LimitsFile {
    pub kind: String,
    pub kit: String,
    pub corner: Vec<LimitsCorner>,
    pub limits: LimitsBars,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LimitsCorner {
    pub name: String,
    pub process: Option<String>,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LimitsBars {
    pub reference_plain_pct: f64,
    pub arc_error_pct: f64,
    pub arc_error_ps: f64,
}

/// A limits file whose every corner is one of the specification's, at its
/// voltage and temperature.
pub fn read_limits(path: &Path, spec: &Spec) -> Result<LimitsFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_limits(&text, spec).with_context(|| format!("parsing {}", path.display()))
}

pub fn parse_limits(text: &str, spec: &Spec) -> Result<LimitsFile> {
    let file: LimitsFile = toml::from_str(text)?;
    if file.corner.is_empty() {
        bail!("no corner");
    }
    for corner in &file.corner {
        let ours = spec.corner_named(&corner.name)?;
        if (ours.voltage - corner.vdd).abs() > 1e-9 || (ours.temperature - corner.temp).abs() > 1e-9 {
            bail!("corner {} at {} V {} C, the specification's at {} V {} C", corner.name, corner.vdd, corner.temp, ours.voltage, ours.temperature);
        }
    }
    Ok(file)
}

pub fn read_bars(path: &Path) -> Result<Bars> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let limits: SignoffLimits = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    Ok(Bars { pct: limits.limits.arc_error_pct, ps: limits.limits.arc_error_ps, margin: BETWEEN_MARGIN })
}

// ---------------------------------------------------------------------------
// Committed reports
// ---------------------------------------------------------------------------

/// The commit of the tree, marked when it holds changes.
pub fn commit(root: &Path) -> Result<String> {
    let output = std::process::Command::new("git")
        .arg("-C")
        .arg(root)
        .args(["describe", "--always", "--dirty"])
        .output()
        .context("running git describe")?;
    let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || text.is_empty() {
        bail!("git describe names no commit");
    }
    Ok(text)
}

// ---------------------------------------------------------------------------
// spec/limits.toml
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub cells: Cells,
    pub ci: Ci,
    pub monte_carlo: MonteCarlo,
    pub reference: Reference,
    pub regression: Regression,
    pub sigma: Sigma,
    pub aocv: Aocv,
    pub timed_paths: TimedPaths,
    pub ring: Ring,
    pub constraints: Constraints,
    pub study: Study,
}

/// The corner this release characterises. The others are parsed and held to
/// their kits, and stand on the pending list until they are built.
pub const BUILT_CORNER: &str = "tt";

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub kit: String,
    pub voltage: f64,
    pub temperature: f64,
    pub liberty: String,
    pub models: String,
    pub section: String,
    pub mismatch_section: String,
    /// A section of its own that draws the process terms, where the kit has one
    pub process_section: Option<String>,
    /// What the corner gives where its shipped header lacks it
    pub driver_waveform: Option<String>,
    pub pg_pins: Option<BTreeMap<String, String>>,
}

/// Cells each library must hold, by kit.
#[derive(Clone, Debug, Deserialize)]
#[serde(transparent)]
pub struct Cells {
    pub by_kit: BTreeMap<String, Vec<String>>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ci {
    pub cells: Vec<String>,
    pub corner_cells: Vec<String>,
    pub kit_cells: Vec<String>,
    pub dies: usize,
    pub minutes_at_two_cores: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MonteCarlo {
    pub table_samples: usize,
    pub raised_samples: usize,
    pub raise_spread_ps: f64,
    pub check_samples: usize,
    pub table_seed: u64,
    pub check_seed: u64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sigma {
    pub error_ps: f64,
    pub refine_ps: f64,
    pub device_sigma_pct: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub median_error_pct: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Regression {
    pub relative_error: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Study {
    pub replicates: usize,
    pub dies: usize,
    pub local_samples: usize,
    pub die_cell: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Aocv {
    pub fit_depths: Vec<usize>,
    pub unseen_depths: Vec<usize>,
    pub error: f64,
    pub check_samples: usize,
    pub distances_um: Vec<f64>,
    pub unseen_points: Vec<(usize, f64)>,
    pub correlation_length_um: f64,
    pub distance_baseline: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TimedPaths {
    pub stages: usize,
    pub depth: usize,
    pub error_pct: f64,
    pub samples: usize,
    pub sigma_error_pct: f64,
    pub distance_um: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ring {
    pub stages: usize,
    pub samples: usize,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Constraints {
    pub hold_glitch_pct: f64,
}

pub fn read_spec(path: &Path) -> Result<Spec> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_spec(&text).with_context(|| format!("parsing {}", path.display()))
}

pub fn parse_spec(text: &str) -> Result<Spec> {
    let spec: Spec = toml::from_str(text)?;

    // corners and their kits
    let mut names: Vec<&str> = spec.corners.iter().map(|c| c.name.as_str()).collect();
    names.sort();
    names.dedup();
    if names.len() != spec.corners.len() {
        bail!("two [[corner]] entries share a name");
    }
    for corner in &spec.corners {
        if !spec.cells.by_kit.contains_key(&corner.kit) {
            bail!("corner {} is of kit {}, which [cells] does not list", corner.name, corner.kit);
        }
        if !(corner.voltage > 0.0) {
            bail!("corner {} has voltage {}", corner.name, corner.voltage);
        }
        if let Some(waveform) = &corner.driver_waveform {
            if waveform != "ramp" {
                bail!("corner {} gives driver_waveform '{waveform}', and only a ramp is known", corner.name);
            }
        }
    }
    for kit in spec.cells.by_kit.keys() {
        if !spec.corners.iter().any(|c| &c.kit == kit) {
            bail!("[cells] lists kit {kit}, which no corner uses");
        }
    }
    if !spec.corners.iter().any(|c| c.name == BUILT_CORNER) {
        bail!("the specification has no corner {BUILT_CORNER}");
    }
    let built = spec.corner();
    let required = spec.required();
    if required.is_empty() {
        bail!("[cells] lists no cell of kit {}", built.kit);
    }

    // CI's samples
    for name in &spec.ci.cells {
        if !required.contains(name) {
            bail!("[ci] cells names {name}, which [cells] {} does not list", built.kit);
        }
    }
    for name in &spec.ci.corner_cells {
        if !required.contains(name) {
            bail!("[ci] corner_cells names {name}, which [cells] {} does not list", built.kit);
        }
    }
    for name in &spec.ci.kit_cells {
        if !spec.cells.by_kit.iter().any(|(kit, cells)| *kit != built.kit && cells.contains(name)) {
            bail!("[ci] kit_cells names {name}, which no other kit's [cells] lists");
        }
    }
    if !required.contains(&spec.study.die_cell) {
        bail!("[study] die_cell {} is not in [cells] {}", spec.study.die_cell, built.kit);
    }
    if spec.ci.dies > spec.study.dies {
        bail!("[ci] dies {} exceeds [study] dies {}", spec.ci.dies, spec.study.dies);
    }

    // the distance model
    let aocv = &spec.aocv;
    if !(aocv.correlation_length_um > 0.0) {
        bail!("[aocv] correlation_length_um is {}", aocv.correlation_length_um);
    }
    if !(0.0..=1.0).contains(&aocv.distance_baseline) {
        bail!("[aocv] distance_baseline {} is not a correlation", aocv.distance_baseline);
    }
    let distances = &aocv.distances_um;
    if distances.first() != Some(&0.0) || distances.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("[aocv] distances_um {distances:?} must rise from 0");
    }
    if distances.last() != Some(&aocv.correlation_length_um) {
        bail!("[aocv] distances_um must end at the correlation length, {} um, past which every derate is flat", aocv.correlation_length_um);
    }
    for &(depth, distance) in &aocv.unseen_points {
        if depth == 0 || !(distance > 0.0 && distance < aocv.correlation_length_um) {
            bail!("[aocv] unseen point ({depth}, {distance}) must lie inside the distance index");
        }
        if distances.contains(&distance) {
            bail!("[aocv] unseen point ({depth}, {distance}) lies on the distance index");
        }
    }
    if !(spec.timed_paths.distance_um >= 0.0) {
        bail!("[timed_paths] distance_um is {}", spec.timed_paths.distance_um);
    }
    Ok(spec)
}

impl Spec {
    /// The corner this release characterises.
    pub fn corner(&self) -> &Corner {
        self.corners.iter().find(|c| c.name == BUILT_CORNER).expect("parse_spec holds the built corner")
    }

    pub fn corner_named(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|c| c.name == name).ok_or_else(|| anyhow!("the specification has no corner {name}"))
    }

    /// Cells of the built corner's kit.
    pub fn required(&self) -> &[String] {
        self.cells.by_kit.get(&self.corner().kit).map(Vec::as_slice).unwrap_or_default()
    }
}

impl Corner {
    /// The written library's name, after the shipped one: sky130_fd_sc_hd__tt_025C_1v80
    /// gives epav__tt_025C_1v80, sg13g2_stdcell_typ_1p20V_25C gives epav_sg13g2__typ_1p20V_25C.
    pub fn library_name(&self) -> Result<String> {
        let stem = Path::new(&self.liberty)
            .file_stem()
            .and_then(|s| s.to_str())
            .ok_or_else(|| anyhow!("corner {}: liberty {} has no file name", self.name, self.liberty))?;
        if let Some((_, corner)) = stem.split_once("__") {
            return Ok(format!("epav__{corner}"));
        }
        if let Some(corner) = stem.strip_prefix("sg13g2_stdcell_") {
            return Ok(format!("epav_sg13g2__{corner}"));
        }
        bail!("corner {}: no library name follows from {stem}", self.name)
    }
}

impl Aocv {
    /// Correlation of the process terms of two points `distance` um apart:
    /// linear from 1 down to the baseline at the correlation length, flat past it.
    pub fn correlation(&self, distance: f64) -> f64 {
        let share = (distance / self.correlation_length_um).clamp(0.0, 1.0);
        1.0 - (1.0 - self.distance_baseline) * share
    }
}

// ---------------------------------------------------------------------------
// cells/lpflow.toml
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellEntry {
    pub name: String,
    pub kind: Option<String>,
    pub data: Option<String>,
    pub enable: Option<String>,
    /// Input pin of the arc that chains run through, where a cell has several
    pub chain: Option<String>,
}

impl CellEntry {
    /// The chain's input pin: the named one, else a latch's data pin.
    pub fn chain_pin(&self) -> Option<&str> {
        self.chain.as_deref().or(self.data.as_deref())
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellList {
    cell: Vec<CellEntry>,
}

/// A timed path by the cells of its stages.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathEntry {
    pub name: String,
    pub stages: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PathList {
    path: Vec<PathEntry>,
}

/// The paths of a path list, each of `stages` stages of listed cells.
pub fn parse_paths(text: &str, cells: &[CellEntry], stages: usize) -> Result<Vec<PathEntry>> {
    let list: PathList = toml::from_str(text)?;
    for path in &list.path {
        if path.stages.len() != stages {
            bail!("path {} has {} stages, and the specification's timed paths have {stages}", path.name, path.stages.len());
        }
        for (k, stage) in path.stages.iter().enumerate() {
            let entry = cells.iter().find(|c| &c.name == stage).ok_or_else(|| anyhow!("path {} stage {}: {stage} is not in the cell list", path.name, k + 1))?;
            if k > 0 && entry.kind.is_some() {
                bail!("path {} stage {}: a storage cell may only launch a path", path.name, k + 1);
            }
        }
    }
    let mut names: Vec<&str> = list.path.iter().map(|p| p.name.as_str()).collect();
    names.sort();
    names.dedup();
    if names.len() != list.path.len() {
        bail!("two paths share a name");
    }
    Ok(list.path)
}

pub fn read_paths(path: &Path, cells: &[CellEntry], stages: usize) -> Result<Vec<PathEntry>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_paths(&text, cells, stages).with_context(|| format!("parsing {}", path.display()))
}

/// A point where the constraint check holds a latch's written table, besides
/// those it takes from the kit's grid. A pulse width has no constrained transition.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CheckPoint {
    pub cell: String,
    pub timing_type: String,
    pub table: String,
    /// Related and constrained pin transitions, in library units.
    pub related: f64,
    pub constrained: Option<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CheckPointList {
    point: Vec<CheckPoint>,
}

/// The check points of a point list, each on a latch of the cell list and a
/// constraint table of the latch's own timing types.
pub fn parse_check_points(text: &str, cells: &[CellEntry]) -> Result<Vec<CheckPoint>> {
    let list: CheckPointList = toml::from_str(text)?;
    for (k, point) in list.point.iter().enumerate() {
        let name = format!("point {} ({} {} {})", k + 1, point.cell, point.timing_type, point.table);
        let entry = cells.iter().find(|c| c.name == point.cell).ok_or_else(|| anyhow!("{name}: the cell is not in the cell list"))?;
        if entry.kind.as_deref() != Some("latch") {
            bail!("{name}: the cell is not a latch");
        }
        let pulse = match point.timing_type.as_str() {
            "setup_falling" | "hold_falling" => false,
            "min_pulse_width" => true,
            other => bail!("{name}: '{other}' is not a latch constraint"),
        };
        if !matches!(point.table.as_str(), "rise_constraint" | "fall_constraint") {
            bail!("{name}: '{}' is not a constraint table", point.table);
        }
        if pulse != point.constrained.is_none() {
            bail!("{name}: a pulse width has no constrained transition, and a setup or hold time has one");
        }
        if !point.related.is_finite() || point.related <= 0.0 || point.constrained.is_some_and(|c| !c.is_finite() || c <= 0.0) {
            bail!("{name}: transitions must be positive");
        }
    }
    Ok(list.point)
}

pub fn read_check_points(path: &Path, cells: &[CellEntry]) -> Result<Vec<CheckPoint>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_check_points(&text, cells).with_context(|| format!("parsing {}", path.display()))
}

pub fn read_cells(path: &Path) -> Result<Vec<CellEntry>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_cells(&text).with_context(|| format!("parsing {}", path.display()))
}

pub fn parse_cells(text: &str) -> Result<Vec<CellEntry>> {
    let list: CellList = toml::from_str(text)?;
    for entry in &list.cell {
        match entry.kind.as_deref() {
            None => {
                if entry.data.is_some() || entry.enable.is_some() {
                    bail!("{}: data and enable belong to a storage cell", entry.name);
                }
            }
            Some("latch") => {
                if entry.data.is_none() || entry.enable.is_none() {
                    bail!("{}: a latch names its data and enable pins", entry.name);
                }
            }
            Some(other) => bail!("{}: unknown kind '{other}'", entry.name),
        }
    }
    Ok(list.cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn latch_entry() {
        let cells = parse_cells("[[cell]]\nname = \"nokit_latch\"\nkind = \"latch\"\ndata = \"D\"\nenable = \"G\"\n").unwrap();
        assert_eq!(cells[0].enable.as_deref(), Some("G"));
    }

    #[test]
    fn latch_without_enable_fails() {
        assert!(parse_cells("[[cell]]\nname = \"nokit_latch\"\nkind = \"latch\"\ndata = \"D\"\n").is_err());
    }

    #[test]
    fn chain_pin_named_or_data() {
        let cells = parse_cells("[[cell]]\nname = \"nokit_or2\"\nchain = \"A\"\n[[cell]]\nname = \"nokit_latch\"\nkind = \"latch\"\ndata = \"D\"\nenable = \"G\"\n[[cell]]\nname = \"nokit_inv\"\n").unwrap();
        assert_eq!(cells[0].chain_pin(), Some("A"));
        assert_eq!(cells[1].chain_pin(), Some("D"));
        assert_eq!(cells[2].chain_pin(), None);
    }

    #[test]
    fn paths_by_their_stages() {
        let cells = parse_cells("[[cell]]\nname = \"nokit_inv\"\n[[cell]]\nname = \"nokit_latch\"\nkind = \"latch\"\ndata = \"D\"\nenable = \"G\"\n").unwrap();
        let text = |stages: &str| format!("[[path]]\nname = \"p\"\nstages = [{stages}]\n");
        let found = parse_paths(&text("\"nokit_latch\", \"nokit_inv\", \"nokit_inv\""), &cells, 3).unwrap();
        assert_eq!(found[0].stages.len(), 3);
        // a count other than the specification's, a cell off the list, a latch mid-path
        assert!(parse_paths(&text("\"nokit_inv\", \"nokit_inv\""), &cells, 3).is_err());
        assert!(parse_paths(&text("\"nokit_inv\", \"nokit_nand\", \"nokit_inv\""), &cells, 3).is_err());
        assert!(parse_paths(&text("\"nokit_inv\", \"nokit_latch\", \"nokit_inv\""), &cells, 3).is_err());
        let twice = text("\"nokit_inv\", \"nokit_inv\", \"nokit_inv\"").repeat(2);
        assert!(parse_paths(&twice, &cells, 3).is_err());
    }

    #[test]
    fn unknown_kind_fails() {
        assert!(parse_cells("[[cell]]\nname = \"nokit_ff\"\nkind = \"flop\"\n").is_err());
    }

    #[test]
    fn unknown_key_fails() {
        assert!(parse_cells("[[cell]]\nname = \"nokit_inv\"\ndrive = 4\n").is_err());
    }

    fn locked_text() -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/limits.toml")).unwrap()
    }

    #[test]
    fn every_section_read() {
        let spec = parse_spec(&locked_text()).unwrap();
        assert_eq!(spec.ci.cells, ["sky130_fd_sc_hd__lpflow_clkinvkapwr_4", "sky130_fd_sc_hd__lpflow_inputiso1p_1"]);
        assert_eq!((spec.ci.dies, spec.study.dies, spec.study.local_samples), (3, 17, 50));
        assert_eq!((spec.aocv.check_samples, spec.aocv.unseen_depths.clone()), (100, vec![3, 6]));
        assert_eq!(spec.timed_paths.sigma_error_pct, 20.0);
        assert_eq!((spec.ring.stages, spec.ring.samples), (7, 50));

        // the release's corners, kits and distance figures
        let names: Vec<&str> = spec.corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss", "ff", "typ"]);
        assert_eq!((spec.corner().name.as_str(), spec.corner().mismatch_section.as_str()), ("tt", "tt_mm"));
        let typ = spec.corner_named("typ").unwrap();
        assert_eq!((typ.kit.as_str(), typ.process_section.as_deref(), typ.driver_waveform.as_deref()), ("ihp-sg13g2", Some("mos_tt_stat"), Some("ramp")));
        assert_eq!(typ.pg_pins.as_ref().unwrap()["VSS"], "primary_ground");
        assert!(spec.corner_named("ss").unwrap().pg_pins.is_none());
        assert_eq!(spec.cells.by_kit["ihp-sg13g2"].len(), 6);
        assert_eq!(spec.required().len(), 6);
        assert_eq!(spec.ci.corner_cells, ["sky130_fd_sc_hd__lpflow_clkinvkapwr_4"]);
        assert_eq!(spec.ci.kit_cells, ["sg13g2_inv_4", "sg13g2_dlhq_1"]);
        assert_eq!(spec.aocv.distances_um, [0.0, 250.0, 500.0, 1000.0, 1500.0, 2000.0]);
        assert_eq!(spec.aocv.unseen_points, [(3, 750.0), (6, 1750.0)]);
        assert_eq!((spec.aocv.correlation_length_um, spec.aocv.distance_baseline), (2000.0, 0.5));
        assert_eq!(spec.timed_paths.distance_um, 1750.0);
        assert!(spec.corner_named("nokit").is_err());
        let names: Vec<String> = spec.corners.iter().map(|c| c.library_name().unwrap()).collect();
        assert_eq!(names, ["epav__tt_025C_1v80", "epav__ss_100C_1v60", "epav__ff_n40C_1v95", "epav_sg13g2__typ_1p20V_25C"]);
    }

    #[test]
    fn limits_files_hold_the_corners() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = parse_spec(&locked_text()).unwrap();
        let names = |file: &str| -> Vec<String> { read_limits(&root.join("signoff").join(file), &spec).unwrap().corner.iter().map(|c| c.name.clone()).collect() };
        assert_eq!(names("epav.limits.toml"), ["tt"]);
        assert_eq!(names("epav-corners.limits.toml"), ["ss", "ff"]);
        assert_eq!(names("epav-sg13g2.limits.toml"), ["typ"]);
        let text = std::fs::read_to_string(root.join("signoff/epav-corners.limits.toml")).unwrap();
        for (from, to) in [("vdd = 1.6", "vdd = 1.8"), ("name = \"ff\"", "name = \"nokit\""), ("arc_error_ps = 2", "arc_error_ns = 2")] {
            let changed = text.replacen(from, to, 1);
            assert_ne!(changed, text, "{from}");
            assert!(parse_limits(&changed, &spec).is_err(), "{to}");
        }
    }

    #[test]
    fn correlation_is_linear_to_the_baseline() {
        let spec = parse_spec(&locked_text()).unwrap();
        let aocv = &spec.aocv;
        assert_eq!(aocv.correlation(0.0), 1.0);
        assert!((aocv.correlation(1000.0) - 0.75).abs() < 1e-15);
        assert!((aocv.correlation(1750.0) - 0.5625).abs() < 1e-15);
        assert_eq!(aocv.correlation(2000.0), 0.5);
        assert_eq!(aocv.correlation(4000.0), 0.5);
    }

    #[test]
    fn distance_figures_held() {
        let text = locked_text();
        for (from, to) in [
            ("distances_um = [0, 250,", "distances_um = [10, 250,"),
            ("1500, 2000]", "1500, 1800]"),
            ("250, 500, 1000", "500, 250, 1000"),
            ("[[3, 750], [6, 1750]]", "[[3, 750], [6, 1500]]"),
            ("[[3, 750], [6, 1750]]", "[[3, 750], [6, 2500]]"),
            ("distance_baseline = 0.5", "distance_baseline = 1.5"),
            ("correlation_length_um = 2000", "correlation_length_um = 0"),
        ] {
            let changed = text.replacen(from, to, 1);
            assert_ne!(changed, text, "{from}");
            assert!(parse_spec(&changed).is_err(), "{to}");
        }
    }

    #[test]
    fn corners_held_to_their_kits() {
        let text = locked_text();
        for (from, to) in [
            ("name             = \"ss\"", "name             = \"tt\""),
            ("kit              = \"ihp-sg13g2\"", "kit              = \"nokit\""),
            ("driver_waveform  = \"ramp\"", "driver_waveform  = \"ccs\""),
            ("  \"sg13g2_inv_4\",\n  \"sg13g2_dlhq_1\",", "  \"sg13g2_inv_4\",\n  \"nokit_latch\","),
        ] {
            let changed = text.replacen(from, to, 1);
            assert_ne!(changed, text, "{from}");
            assert!(parse_spec(&changed).is_err(), "{to}");
        }
        let no_tt = text.replacen("name             = \"tt\"", "name             = \"nokit\"", 1);
        assert!(parse_spec(&no_tt).unwrap_err().to_string().contains("no corner tt"));
    }

    #[test]
    fn unknown_spec_key_fails() {
        let text = locked_text();
        for (section, key) in [("[ring]", "period_ns = 1.0"), ("[ci]", "samples = 10"), ("[study]", "chips = 17")] {
            let changed = text.replacen(section, &format!("{section}\n{key}"), 1);
            assert_ne!(changed, text);
            assert!(parse_spec(&changed).is_err(), "{section} {key}");
        }
        assert!(parse_spec(&format!("{text}\n[power]\nleakage = 1\n")).is_err());
    }

    #[test]
    fn missing_spec_key_fails() {
        let text = locked_text();
        for line in ["dies = 3 ", "check_samples = 100", "sigma_error_pct = 20", "stages = 7", "local_samples = 50"] {
            let kept: String = text.lines().filter(|l| !l.starts_with(line)).map(|l| format!("{l}\n")).collect();
            assert_ne!(kept, text, "{line}");
            assert!(parse_spec(&kept).is_err(), "{line}");
        }
        let no_ring = text.replacen("[ring]", "[ringing]", 1);
        assert!(parse_spec(&no_ring).is_err());
    }

    #[test]
    fn ci_cells_outside_the_list_fail() {
        let text = locked_text().replacen("  \"sky130_fd_sc_hd__lpflow_inputiso1p_1\",\n]\ncorner_cells", "  \"nokit_inv\",\n]\ncorner_cells", 1);
        assert!(parse_spec(&text).unwrap_err().to_string().contains("nokit_inv"));
        let text = locked_text().replacen("dies = 3 ", "dies = 18 ", 1);
        assert!(parse_spec(&text).is_err());
    }

    #[test]
    fn check_points_parse_and_garbled_ones_fail() {
        let cells = parse_cells("[[cell]]\nname = \"nokit_latch\"\nkind = \"latch\"\ndata = \"D\"\nenable = \"G\"\n[[cell]]\nname = \"nokit_inv\"\n").unwrap();
        let hold = "[[point]]\ncell = \"nokit_latch\"\ntiming_type = \"hold_falling\"\ntable = \"fall_constraint\"\nrelated = 1.5\nconstrained = 0.1\n";
        let pulse = "[[point]]\ncell = \"nokit_latch\"\ntiming_type = \"min_pulse_width\"\ntable = \"rise_constraint\"\nrelated = 0.3\n";
        let points = parse_check_points(&format!("{hold}{pulse}"), &cells).unwrap();
        assert_eq!(points.len(), 2);
        assert_eq!(points[0].constrained, Some(0.1));
        assert_eq!(points[1].constrained, None);
        for bad in [
            hold.replace("nokit_latch", "nokit_inv"),
            hold.replace("nokit_latch", "nokit_other"),
            hold.replace("hold_falling", "recovery_rising"),
            hold.replace("fall_constraint", "cell_fall"),
            hold.replace("constrained = 0.1\n", ""),
            pulse.replace("related = 0.3\n", "related = 0.3\nconstrained = 0.1\n"),
            hold.replace("related = 1.5", "related = -1.5"),
            hold.replace("constrained = 0.1", "constrained = nan"),
            hold.replace("related = 1.5", "related = \"1.5\""),
            hold.replace("table", "tables"),
            String::new(),
        ] {
            assert!(parse_check_points(&bad, &cells).is_err(), "{bad}");
        }
    }

    #[test]
    fn project_files_parse() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = read_spec(&root.join("spec/limits.toml")).unwrap();
        assert_eq!(spec.corner().section, "tt");
        let cells = read_cells(&root.join("cells/lpflow.toml")).unwrap();
        assert_eq!(cells.len(), spec.required().len());
        assert!(!read_check_points(&root.join("cells/between.toml"), &cells).unwrap().is_empty());
    }
}
