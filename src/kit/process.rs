// ---------------------------------------------------------------------------
// kit/process.rs : process terms of the FET parameter file
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};

/// The switch that every process term carries.
const SWITCH: &str = "mc_pr_switch";
/// File name start of the kit's FET parameter file.
const FET_PARAMETERS: &str = "parameters_fet";

/// The kit's FET parameter file among the model includes.
pub fn fet_parameters(models: &[PathBuf]) -> Result<PathBuf> {
    let found: Vec<&PathBuf> = models
        .iter()
        .filter(|path| path.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with(FET_PARAMETERS)))
        .collect();
    match found[..] {
        [one] => Ok(one.clone()),
        [] => bail!("no {FET_PARAMETERS}* file among the model includes"),
        _ => bail!("{} {FET_PARAMETERS}* files among the model includes", found.len()),
    }
}

/// Name of a `.param NAME = ...` line, or None for any other line.
fn param_name(line: &str) -> Option<&str> {
    let trimmed = line.trim_start();
    if !trimmed.get(..6)?.eq_ignore_ascii_case(".param") {
        return None;
    }
    let (name, _) = trimmed[6..].split_once('=')?;
    let name = name.trim();
    (!name.is_empty() && !name.contains(char::is_whitespace)).then_some(name)
}

/// Names of the process terms: every `.param` whose value holds the process switch.
pub fn terms(text: &str) -> Result<Vec<String>> {
    let mut names = Vec::new();
    let mut previous_term = false;
    for (number, line) in text.lines().enumerate() {
        if line.trim_start().starts_with('+') && previous_term {
            bail!("line {}: a process term continues onto a second line", number + 1);
        }
        previous_term = false;
        if !line.to_ascii_lowercase().contains(SWITCH) {
            continue;
        }
        let name = param_name(line).ok_or_else(|| anyhow!("line {}: the process switch outside a .param line", number + 1))?;
        ensure!(!names.iter().any(|n: &String| n.eq_ignore_ascii_case(name)), "line {}: process term {name} given twice", number + 1);
        names.push(name.to_string());
        previous_term = true;
    }
    ensure!(!names.is_empty(), "the FET parameter file holds no process term");
    Ok(names)
}

/// End of the drawn-once copy's file name.
pub const DRAWN_ONCE_SUFFIX: &str = "_drawn_once.spice";

/// Prefix of the parameter that holds a process term's one draw.
pub const DRAW_PREFIX: &str = "epav_draw_";

/// The parameter file with each process term drawn once. ngspice draws a
/// `.param` that calls AGAUSS again wherever it is referenced, and the kit's
/// model cards sit inside each device subcircuit, so the kit's own file gives
/// every device its own process draw. Here each term's expression moves into
/// a parameter of its own, which the term references once and keeps.
pub fn draw_once(text: &str, source: &Path) -> Result<String> {
    terms(text)?;
    let mut out = format!("* {} with each process term drawn once\n", source.display());
    for line in text.lines() {
        if line.to_ascii_lowercase().contains(SWITCH) {
            let name = param_name(line).ok_or_else(|| anyhow!("a process term outside a .param line"))?;
            let (_, expression) = line.split_once('=').expect("a .param line holds '='");
            out += &format!(".param {DRAW_PREFIX}{name} ={expression}\n.param {name} = {{{DRAW_PREFIX}{name}}}\n");
        } else {
            out += line;
            out.push('\n');
        }
    }
    Ok(out)
}

/// The parameter file with each process term replaced by its drawn value.
pub fn freeze(text: &str, source: &Path, values: &[(String, f64)]) -> Result<String> {
    let names = terms(text)?;
    ensure!(
        names.len() == values.len() && names.iter().zip(values).all(|(n, (v, _))| n == v),
        "{} drawn values for the {} process terms of {}",
        values.len(),
        names.len(),
        source.display()
    );
    let mut out = format!("* die parameter file: {} with each process term frozen at its drawn value\n", source.display());
    let mut next = values.iter();
    for line in text.lines() {
        if line.to_ascii_lowercase().contains(SWITCH) {
            let (name, value) = next.next().ok_or_else(|| anyhow!("more process terms than drawn values"))?;
            ensure!(value.is_finite(), "process term {name} drew {value}");
            out += &format!(".param {name} = {value:e}\n");
        } else {
            out += line;
            out.push('\n');
        }
    }
    Ok(out)
}

/// The frozen values of a die parameter file, each term once as a plain number.
pub fn read_frozen(text: &str, names: &[String]) -> Result<Vec<(String, f64)>> {
    ensure!(!text.to_ascii_lowercase().contains(SWITCH), "a process term still carries the process switch");
    let mut values: Vec<Option<f64>> = vec![None; names.len()];
    for (number, line) in text.lines().enumerate() {
        let Some(name) = param_name(line) else {
            continue;
        };
        let Some(k) = names.iter().position(|n| n.eq_ignore_ascii_case(name)) else {
            continue;
        };
        ensure!(values[k].is_none(), "line {}: process term {name} given twice", number + 1);
        let (_, text) = line.split_once('=').expect("a .param line holds '='");
        let value: f64 = text.trim().parse().map_err(|_| anyhow!("line {}: process term {name} holds '{}', not a number", number + 1, text.trim()))?;
        ensure!(value.is_finite(), "line {}: process term {name} is {value}", number + 1);
        values[k] = Some(value);
    }
    names
        .iter()
        .zip(values)
        .map(|(name, value)| value.map(|v| (name.clone(), v)).ok_or_else(|| anyhow!("process term {name} is missing")))
        .collect()
}

/// Reads and checks a die parameter file.
pub fn read_die_file(path: &Path, names: &[String]) -> Result<Vec<(String, f64)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    read_frozen(&text, names).with_context(|| format!("die parameter file {}", path.display()))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: &str = "* nokit parameters\n\
.param sw_tox = {4.1e-09+corner_factor*0.0}\n\
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n\
.param sw_vth0_nfet = {0.0+corner_factor*0.0}\n\
.param sw_activecd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)\n";

    fn drawn() -> Vec<(String, f64)> {
        vec![("sw_polycd".to_string(), -9.40952133764630e-10), ("sw_activecd".to_string(), 2.5e-9)]
    }

    #[test]
    fn terms_are_the_switched_params() {
        assert_eq!(terms(KIT).unwrap(), vec!["sw_polycd", "sw_activecd"]);
        assert!(terms("* none\n.param a = 1\n").is_err());
        assert!(terms(&format!("{KIT}+ 1e-9\n")).is_err());
        assert!(terms("x1 a b MC_PR_SWITCH\n").is_err());
        assert!(terms(&format!("{KIT}.param SW_POLYCD = MC_PR_SWITCH\n")).is_err());
    }

    #[test]
    fn frozen_file_reads_back() {
        let frozen = freeze(KIT, Path::new("kit/parameters_fet_tt.spice"), &drawn()).unwrap();
        assert!(frozen.contains(".param sw_tox = {4.1e-09+corner_factor*0.0}"));
        assert!(!frozen.to_ascii_lowercase().contains("mc_pr_switch"));
        let names = terms(KIT).unwrap();
        assert_eq!(read_frozen(&frozen, &names).unwrap(), drawn());
    }

    #[test]
    fn freeze_needs_every_value() {
        let source = Path::new("p.spice");
        assert!(freeze(KIT, source, &drawn()[..1]).is_err());
        let swapped = vec![drawn()[1].clone(), drawn()[0].clone()];
        assert!(freeze(KIT, source, &swapped).is_err());
        let mut bad = drawn();
        bad[0].1 = f64::NAN;
        assert!(freeze(KIT, source, &bad).is_err());
    }

    #[test]
    fn each_term_drawn_once() {
        let once = draw_once(KIT, Path::new("p.spice")).unwrap();
        assert!(once.contains(".param epav_draw_sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n.param sw_polycd = {epav_draw_sw_polycd}\n"));
        assert!(once.contains(".param sw_vth0_nfet = {0.0+corner_factor*0.0}\n"));
        assert!(draw_once("* none\n", Path::new("p.spice")).is_err());
    }

    #[test]
    fn garbled_die_file_fails() {
        let names = terms(KIT).unwrap();
        let frozen = freeze(KIT, Path::new("p.spice"), &drawn()).unwrap();
        let garbled = frozen.replace("= 2.5e-9", "= 2.5e-9x");
        let error = read_frozen(&garbled, &names).unwrap_err().to_string();
        assert!(error.contains("sw_activecd") && error.contains("not a number"), "{error}");
        let missing: String = frozen.lines().filter(|l| !l.contains("sw_polycd")).map(|l| format!("{l}\n")).collect();
        assert!(read_frozen(&missing, &names).unwrap_err().to_string().contains("sw_polycd is missing"));
        let twice = format!("{frozen}.param sw_polycd = 1e-9\n");
        assert!(read_frozen(&twice, &names).unwrap_err().to_string().contains("twice"));
        assert!(read_frozen(KIT, &names).unwrap_err().to_string().contains("switch"));
        assert!(read_frozen(&frozen.replace("= 2.5e-9", "= inf"), &names).is_err());
    }

    #[test]
    fn one_fet_parameter_file() {
        let models = [PathBuf::from("/k/parameters_fet_tt.spice"), PathBuf::from("/k/models_fet.spice")];
        assert_eq!(fet_parameters(&models).unwrap(), PathBuf::from("/k/parameters_fet_tt.spice"));
        assert!(fet_parameters(&models[1..]).is_err());
        let two = [models[0].clone(), PathBuf::from("/k/parameters_fet_ff.spice")];
        assert!(fet_parameters(&two).is_err());
    }
}
