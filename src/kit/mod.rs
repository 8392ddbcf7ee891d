// ---------------------------------------------------------------------------
// kit/mod.rs : model sections, include sets and cell netlists
// ---------------------------------------------------------------------------

pub mod bins;
pub mod lef;
pub mod mismatch;
pub mod process;
pub mod shipped;

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

// ---------------------------------------------------------------------------
// Kit paths
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Paths {
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub liberty: PathBuf,
    pub lef: PathBuf,
}

impl Paths {
    /// Paths under $PDK_ROOT/sky130A, with the model file and Liberty given by the spec.
    pub fn from_spec(spec: &crate::spec::Spec) -> Result<Paths> {
        let root = pdk_root()?;
        let library = root.join("sky130A/libs.ref/sky130_fd_sc_hd");
        Ok(Paths {
            models: PathBuf::from(expand(&spec.corner().models)?),
            netlist: library.join("spice/sky130_fd_sc_hd.spice"),
            liberty: PathBuf::from(expand(&spec.corner().liberty)?),
            lef: library.join("lef/sky130_fd_sc_hd.lef"),
        })
    }
}

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
    Ok(PathBuf::from(root))
}

/// Replaces $PDK_ROOT in a path from the spec.
pub fn expand(path: &str) -> Result<String> {
    if path.contains("$PDK_ROOT") {
        let root = pdk_root()?;
        Ok(path.replace("$PDK_ROOT", &root.to_string_lossy()))
    } else {
        Ok(path.to_string())
    }
}

// ---------------------------------------------------------------------------
// Model library sections
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Section {
    pub name: String,
    /// `.param` assignments of the section, in order.
    pub params: Vec<(String, String)>,
    /// Absolute paths of the section's includes, in order.
    pub includes: Vec<PathBuf>,
}

pub fn read_section(models: &Path, name: &str) -> Result<Section> {
    let text = fs::read_to_string(models).with_context(|| format!("reading {}", models.display()))?;
    parse_section(&text, models.parent().unwrap_or(Path::new(".")), name)
}

pub fn parse_section(text: &str, base: &Path, name: &str) -> Result<Section> {
    let mut inside = false;
    let mut found = false;
    let mut params = Vec::new();
    let mut includes = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() || words[0].starts_with('*') {
            continue;
        }
        let keyword = words[0].to_ascii_lowercase();
        if keyword == ".lib" && words.len() == 2 && words[1] == name {
            inside = true;
            found = true;
            continue;
        }
        if !inside {
            continue;
        }
        match keyword.as_str() {
            ".endl" => {
                inside = false;
                break;
            }
            ".param" => {
                let rest = line.trim_start()[6..].trim();
                let (key, value) = rest
                    .split_once('=')
                    .ok_or_else(|| anyhow!("section {name}: unparsed line '{line}'"))?;
                params.push((key.trim().to_string(), value.trim().to_string()));
            }
            ".include" | ".inc" => {
                let file = words
                    .get(1)
                    .ok_or_else(|| anyhow!("section {name}: include without a file"))?
                    .trim_matches('"');
                includes.push(base.join(file));
            }
            _ => bail!("section {name}: unparsed line '{line}'"),
        }
    }
    if !found {
        bail!("section {name} not found");
    }
    if inside {
        bail!("section {name} has no .endl");
    }
    Ok(Section { name: name.to_string(), params, includes })
}

/// The section's `.param` lines with both Monte Carlo switches set.
pub fn switch_lines(params: &[(String, String)], process: u8, mismatch: u8) -> Result<String> {
    let mut text = String::new();
    let mut switches = 0;
    for (key, value) in params {
        let value = match key.as_str() {
            "MC_PR_SWITCH" => process.to_string(),
            "MC_MM_SWITCH" => mismatch.to_string(),
            _ => value.clone(),
        };
        switches += usize::from(key == "MC_PR_SWITCH" || key == "MC_MM_SWITCH");
        text += &format!(".param {key}={value}\n");
    }
    if switches != 2 {
        bail!("the section sets {switches} of the two Monte Carlo switches");
    }
    Ok(text)
}

/// Device names (`.subckt` and `.model`) defined by a file and everything it includes.
pub fn defined_devices(path: &Path) -> Result<BTreeSet<String>> {
    let mut seen = BTreeSet::new();
    let mut devices = BTreeSet::new();
    scan_devices(path, &mut seen, &mut devices)?;
    Ok(devices)
}

fn scan_devices(path: &Path, seen: &mut BTreeSet<PathBuf>, devices: &mut BTreeSet<String>) -> Result<()> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let base = path.parent().unwrap_or(Path::new("."));
    for line in text.lines() {
        let mut words = line.split_whitespace();
        let Some(first) = words.next() else { continue };
        match first.to_ascii_lowercase().as_str() {
            ".subckt" | ".model" => {
                if let Some(device) = words.next() {
                    devices.insert(device.to_ascii_lowercase());
                }
            }
            ".include" | ".inc" => {
                if let Some(file) = words.next() {
                    let child = normalise(&base.join(file.trim_matches('"')));
                    if seen.insert(child.clone()) {
                        scan_devices(&child, seen, devices)?;
                    }
                }
            }
            _ => {}
        }
    }
    Ok(())
}

fn normalise(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for part in path.components() {
        match part {
            std::path::Component::ParentDir => {
                out.pop();
            }
            std::path::Component::CurDir => {}
            other => out.push(other.as_os_str()),
        }
    }
    out
}

/// The section's includes that a cell needs: every file that defines no device
/// (parameters and globals) and every file that defines one of `devices`.
pub fn include_set(section: &Section, devices: &BTreeSet<String>) -> Result<Vec<PathBuf>> {
    let mut chosen = Vec::new();
    let mut covered = BTreeSet::new();
    for include in &section.includes {
        let defined = defined_devices(include)?;
        let used: Vec<&String> = devices.iter().filter(|d| defined.contains(*d)).collect();
        if defined.is_empty() || !used.is_empty() {
            chosen.push(normalise(include));
            covered.extend(used.into_iter().cloned());
        }
    }
    let missing: Vec<&String> = devices.difference(&covered).collect();
    if !missing.is_empty() {
        bail!("section {} defines no {:?}", section.name, missing);
    }
    Ok(chosen)
}

// ---------------------------------------------------------------------------
// Cell netlists
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    pub params: BTreeMap<String, String>,
}

impl Device {
    pub fn is_pfet(&self) -> bool {
        self.model.contains("pfet")
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// The `.subckt` ... `.ends` text as it stands in the kit.
    pub text: String,
}

impl Subckt {
    pub fn models(&self) -> BTreeSet<String> {
        self.devices.iter().map(|d| d.model.to_ascii_lowercase()).collect()
    }
}

pub fn read_subckt(netlist: &Path, name: &str) -> Result<Subckt> {
    let text = fs::read_to_string(netlist).with_context(|| format!("reading {}", netlist.display()))?;
    parse_subckt(&text, name)
}

pub fn parse_subckt(text: &str, name: &str) -> Result<Subckt> {
    let mut lines: Vec<&str> = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside && words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            inside = true;
        }
        if inside {
            lines.push(line);
            if words.first().is_some_and(|w| w.eq_ignore_ascii_case(".ends")) {
                break;
            }
        }
    }
    if lines.is_empty() {
        bail!("subckt {name} not found");
    }
    if !lines.last().is_some_and(|l| l.trim_start().to_ascii_lowercase().starts_with(".ends")) {
        bail!("subckt {name} has no .ends");
    }
    let ports = lines[0].split_whitespace().skip(2).map(str::to_string).collect();
    let mut devices = Vec::new();
    for line in &lines[1..lines.len() - 1] {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() || words[0].starts_with('*') {
            continue;
        }
        if !words[0].to_ascii_uppercase().starts_with('X') || words.len() < 6 {
            bail!("subckt {name}: unparsed line '{line}'");
        }
        let mut params = BTreeMap::new();
        for word in &words[6..] {
            let (key, value) =
                word.split_once('=').ok_or_else(|| anyhow!("subckt {name}: unparsed parameter '{word}'"))?;
            params.insert(key.to_string(), value.to_string());
        }
        devices.push(Device {
            name: words[0].to_string(),
            drain: words[1].to_string(),
            gate: words[2].to_string(),
            source: words[3].to_string(),
            body: words[4].to_string(),
            model: words[5].to_string(),
            params,
        });
    }
    Ok(Subckt { name: name.to_string(), ports, devices, text: lines.join("\n") + "\n" })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = "* models\n.lib tt\n.param MC_MM_SWITCH=0\n.param corner_factor=1\n\
        .include continuous/a.spice\n.endl tt\n.lib ss\n.param MC_MM_SWITCH=0\n.endl ss\n";

    #[test]
    fn section_params_and_includes() {
        let section = parse_section(LIBRARY, Path::new("/kit"), "tt").unwrap();
        assert_eq!(section.params, vec![
            ("MC_MM_SWITCH".to_string(), "0".to_string()),
            ("corner_factor".to_string(), "1".to_string())
        ]);
        assert_eq!(section.includes, vec![PathBuf::from("/kit/continuous/a.spice")]);
    }

    #[test]
    fn switch_lines_set_both_switches() {
        let mut params = vec![("MC_MM_SWITCH".to_string(), "0".to_string()), ("MC_PR_SWITCH".to_string(), "0".to_string()), ("corner_factor".to_string(), "1".to_string())];
        assert_eq!(switch_lines(&params, 1, 0).unwrap(), ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n.param corner_factor=1\n");
        assert_eq!(switch_lines(&params, 0, 1).unwrap(), ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n");
        params.remove(1);
        assert!(switch_lines(&params, 0, 1).is_err());
    }

    #[test]
    fn missing_section_fails() {
        assert!(parse_section(LIBRARY, Path::new("/kit"), "nokit").is_err());
    }

    #[test]
    fn unterminated_section_fails() {
        assert!(parse_section(".lib tt\n.param a=1\n", Path::new("/kit"), "tt").is_err());
    }

    #[test]
    fn garbled_section_line_fails() {
        assert!(parse_section(".lib tt\n.param a\n.endl tt\n", Path::new("/kit"), "tt").is_err());
    }

    #[test]
    fn subckt_devices() {
        let text = "* x\n.subckt nokit_inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nokit_nfet w=1 l=0.15\n\
            X1 Y A VPWR VPB nokit_pfet w=2 l=0.15\n.ends\n";
        let cell = parse_subckt(text, "nokit_inv").unwrap();
        assert_eq!(cell.ports, vec!["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(cell.devices.len(), 2);
        assert!(cell.devices[1].is_pfet());
        assert_eq!(cell.devices[0].params["w"], "1");
        assert!(parse_subckt(text, "nokit_nand").is_err());
        assert!(parse_subckt(".subckt nokit_inv A Y\nX0 Y A\n.ends\n", "nokit_inv").is_err());
    }
}

/// Every file read through `paths` and their includes, for the cache key.
pub fn include_closure(paths: &[PathBuf]) -> Result<Vec<PathBuf>> {
    let mut seen = BTreeSet::new();
    let mut order = Vec::new();
    for path in paths {
        collect_includes(&normalise(path), &mut seen, &mut order)?;
    }
    Ok(order)
}

fn collect_includes(path: &Path, seen: &mut BTreeSet<PathBuf>, order: &mut Vec<PathBuf>) -> Result<()> {
    if !seen.insert(path.to_path_buf()) {
        return Ok(());
    }
    order.push(path.to_path_buf());
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let base = path.parent().unwrap_or(Path::new("."));
    for line in text.lines() {
        let mut words = line.split_whitespace();
        if let (Some(first), Some(file)) = (words.next(), words.next()) {
            if first.eq_ignore_ascii_case(".include") || first.eq_ignore_ascii_case(".inc") {
                collect_includes(&normalise(&base.join(file.trim_matches('"'))), seen, order)?;
            }
        }
    }
    Ok(())
}
