// ---------------------------------------------------------------------------
// spec.rs : specification figures and the cell list
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

// ---------------------------------------------------------------------------
// spec/limits.toml
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
pub struct Spec {
    pub corner: Corner,
    pub cells: Cells,
    pub ci: Ci,
    pub monte_carlo: MonteCarlo,
    pub reference: Reference,
    pub sigma: Sigma,
    pub constraints: Constraints,
    pub regression: Regression,
    pub study: Study,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Corner {
    pub name: String,
    pub voltage: f64,
    pub temperature: f64,
    pub liberty: String,
    pub models: String,
    pub section: String,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Cells {
    pub required: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Ci {
    pub cells: Vec<String>,
    pub minutes_at_two_cores: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct MonteCarlo {
    pub table_samples: usize,
    pub raised_samples: usize,
    pub raise_spread_ps: f64,
    pub check_samples: usize,
    pub table_seed: u64,
    pub check_seed: u64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Sigma {
    pub error_ps: f64,
    pub refine_ps: f64,
    pub device_sigma_pct: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Reference {
    pub median_error_pct: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Regression {
    pub relative_error: f64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Study {
    pub replicates: usize,
    pub dies: usize,
    pub local_samples: usize,
    pub die_cell: String,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Constraints {
    pub hold_glitch_pct: f64,
}

pub fn read_spec(path: &Path) -> Result<Spec> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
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
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellList {
    cell: Vec<CellEntry>,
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
    fn unknown_kind_fails() {
        assert!(parse_cells("[[cell]]\nname = \"nokit_ff\"\nkind = \"flop\"\n").is_err());
    }

    #[test]
    fn unknown_key_fails() {
        assert!(parse_cells("[[cell]]\nname = \"nokit_inv\"\ndrive = 4\n").is_err());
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
