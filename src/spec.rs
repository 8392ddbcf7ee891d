// ---------------------------------------------------------------------------
// spec.rs : specification figures and the cell list
// ---------------------------------------------------------------------------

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
    pub corner: Corner,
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

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub voltage: f64,
    pub temperature: f64,
    pub liberty: String,
    pub models: String,
    pub section: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cells {
    pub required: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ci {
    pub cells: Vec<String>,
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
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TimedPaths {
    pub stages: usize,
    pub depth: usize,
    pub error_pct: f64,
    pub samples: usize,
    pub sigma_error_pct: f64,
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
    for name in &spec.ci.cells {
        if !spec.cells.required.contains(name) {
            bail!("[ci] cells names {name}, which [cells] required does not list");
        }
    }
    if !spec.cells.required.contains(&spec.study.die_cell) {
        bail!("[study] die_cell {} is not in [cells] required", spec.study.die_cell);
    }
    if spec.ci.dies > spec.study.dies {
        bail!("[ci] dies {} exceeds [study] dies {}", spec.ci.dies, spec.study.dies);
    }
    Ok(spec)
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
        let text = locked_text().replacen("\"sky130_fd_sc_hd__lpflow_inputiso1p_1\",\n]", "\"nokit_inv\",\n]", 1);
        assert!(parse_spec(&text).unwrap_err().to_string().contains("nokit_inv"));
        let text = locked_text().replacen("dies = 3 ", "dies = 18 ", 1);
        assert!(parse_spec(&text).is_err());
    }

    #[test]
    fn project_files_parse() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = read_spec(&root.join("spec/limits.toml")).unwrap();
        assert_eq!(spec.corner.section, "tt");
        let cells = read_cells(&root.join("cells/lpflow.toml")).unwrap();
        assert_eq!(cells.len(), spec.cells.required.len());
    }
}
