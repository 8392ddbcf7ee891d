// ---------------------------------------------------------------------------
// kit/process.rs : process terms of the FET parameter file
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::mismatch::{identifiers, statements_of, substitute_text};
use crate::deck::Template;
use crate::spice::Runner;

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
// Terms a cell reads
// ---------------------------------------------------------------------------

/// The process terms that the devices' subcircuits read, in the terms'
/// order: named in a used subcircuit's text, or in a global parameter that
/// such text reads, at any depth.
pub fn referenced_terms(terms: &[String], files: &[PathBuf], devices: &BTreeSet<String>) -> Result<Vec<String>> {
    let mut globals: BTreeMap<String, String> = BTreeMap::new();
    let mut bodies: BTreeMap<String, String> = BTreeMap::new();
    for file in files {
        let text = std::fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
        let mut inside: Option<(String, String)> = None;
        for statement in statements_of(&text) {
            let lower = statement.to_ascii_lowercase();
            let keyword = lower.split_whitespace().next().unwrap_or("");
            match (keyword, &mut inside) {
                (".subckt", None) => {
                    let name = lower.split_whitespace().nth(1).ok_or_else(|| anyhow!("{}: a .subckt without a name", file.display()))?;
                    inside = Some((name.to_string(), String::new()));
                }
                (".subckt", Some((name, _))) => bail!("{}: a .subckt inside {name}", file.display()),
                (".ends", Some(_)) => {
                    let (name, body) = inside.take().expect("inside a subckt");
                    bodies.insert(name, body);
                }
                (".ends", None) => bail!("{}: .ends outside a subckt", file.display()),
                (_, Some((_, body))) => {
                    body.push_str(&lower);
                    body.push('\n');
                }
                (".param", None) => {
                    for (name, value) in param_pairs(&lower[".param".len()..]) {
                        globals.insert(name, value);
                    }
                }
                (".model", None) => {
                    // binned cards are named NAME.N and read by NAME
                    let name = lower.split_whitespace().nth(1).unwrap_or("");
                    let base = name.split('.').next().unwrap_or(name).to_string();
                    let body = bodies.entry(base).or_default();
                    body.push_str(&lower);
                    body.push('\n');
                }
                _ => {}
            }
        }
        if let Some((name, _)) = inside {
            bail!("{}: subckt {name} has no .ends", file.display());
        }
    }

    // names read, through subcircuits and parameters
    let mut seen: BTreeSet<String> = BTreeSet::new();
    let mut pending: Vec<String> = devices.iter().map(|d| d.to_ascii_lowercase()).collect();
    for device in &pending {
        ensure!(bodies.contains_key(device), "no subckt {device} in the model files");
    }
    while let Some(name) = pending.pop() {
        if !seen.insert(name.clone()) {
            continue;
        }
        let text = match (bodies.get(&name), globals.get(&name)) {
            (Some(body), _) => body,
            (None, Some(value)) => value,
            (None, None) => continue,
        };
        pending.extend(identifiers(text).into_iter().filter(|n| !seen.contains(n)));
    }
    Ok(terms.iter().filter(|term| seen.contains(&term.to_ascii_lowercase())).cloned().collect())
}

/// `name = value` pairs of a `.param` statement's text, names in lower case.
fn param_pairs(text: &str) -> Vec<(String, String)> {
    let mut pairs = Vec::new();
    let parts: Vec<&str> = text.split('=').collect();
    for k in 0..parts.len().saturating_sub(1) {
        let name = parts[k].split_whitespace().last().unwrap_or("").to_string();
        let value = if k + 2 == parts.len() {
            parts[k + 1].trim().to_string()
        } else {
            let next = parts[k + 1].trim_end();
            let cut = next.rfind(char::is_whitespace).unwrap_or(next.len());
            next[..cut].trim().to_string()
        };
        if !name.is_empty() {
            pairs.push((name, value));
        }
    }
    pairs
}

// ---------------------------------------------------------------------------
// Term sigmas
// ---------------------------------------------------------------------------

/// A process term's value with its draw at 0, and its change for one
/// standard deviation of the draw.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TermSigma {
    pub nominal: f64,
    pub sigma: f64,
}

/// Largest difference between a term's change from draw 0 to 1 and from 1
/// to 2, as a share of the change, for the term to count as linear.
pub const LINEAR_SHARE: f64 = 1e-9;

/// Each term's whole expression evaluated by ngspice with the process switch
/// on and every AGAUSS of the kit's file at 0, 1 and 2 standard deviations.
/// A term that moves must move linearly, because the regressions on printed
/// terms take its variance as the square of one step.
pub fn term_sigmas(kit_file: &Path, params: &[(String, String)], terms: &[String], runner: &Runner, build: &Path) -> Result<BTreeMap<String, TermSigma>> {
    ensure!(!terms.is_empty(), "no process terms to evaluate");
    let text = std::fs::read_to_string(kit_file).with_context(|| format!("reading {}", kit_file.display()))?;
    let folder = build.join("kit/process");
    std::fs::create_dir_all(&folder)?;
    let name = kit_file.file_name().ok_or_else(|| anyhow!("{} has no file name", kit_file.display()))?;
    let copy = folder.canonicalize()?.join(name);
    let substituted = substitute_text(&text).with_context(|| kit_file.display().to_string())?;
    if std::fs::read_to_string(&copy).ok().as_deref() != Some(substituted.as_str()) {
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let staged = folder.join(format!(".process.{}.{count}", std::process::id()));
        std::fs::write(&staged, &substituted)?;
        std::fs::rename(&staged, &copy)?;
    }

    let template = Template { name: "process.sp".into(), text: include_str!("../../decks/process.sp").into() };
    let mut parameters = String::new();
    let mut prints = String::new();
    let names: Vec<String> = (0..terms.len()).map(|k| format!("pr{k}")).collect();
    for (term, name) in terms.iter().zip(&names) {
        parameters += &format!(".csparam {name}={{{term}}}\n");
        prints += &format!("print {name}\n");
    }
    let mut values = Vec::new();
    for gauss in [0, 1, 2] {
        let models = super::switch_lines(params, 1, 0)? + &format!(".param epav_gauss={gauss}\n.include \"{}\"\n", copy.display());
        let fields = BTreeMap::from([
            ("die", format!("process terms at AGAUSS {gauss}")),
            ("seed", "1".to_string()),
            ("models", models),
            ("parameters", parameters.clone()),
            ("prints", prints.clone()),
        ]);
        let outcome = runner.run(&template.fill(&fields)?, std::slice::from_ref(&copy), &names)?;
        ensure!(outcome.is_clean(), "process term deck at AGAUSS {gauss} failed: {:?} {:?}", outcome.errors, outcome.failed);
        values.push(names.iter().map(|n| outcome.get(n)).collect::<Result<Vec<f64>>>()?);
    }

    let mut out = BTreeMap::new();
    for (k, term) in terms.iter().enumerate() {
        let (v0, v1, v2) = (values[0][k], values[1][k], values[2][k]);
        let step = v1 - v0;
        ensure!(
            (v2 - v1 - step).abs() <= LINEAR_SHARE * step.abs().max(f64::MIN_POSITIVE),
            "process term {term} is not linear in its draw: {v0:e}, {v1:e} and {v2:e} at 0, 1 and 2 standard deviations"
        );
        out.insert(term.clone(), TermSigma { nominal: v0, sigma: step.abs() });
    }
    Ok(out)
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
    fn terms_read_through_subckts_and_parameters() {
        let folder = std::env::temp_dir().join(format!("epav_terms_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let models = folder.join("nokit_models.spice");
        std::fs::write(
            &models,
            "* nokit\n.param sw_func_a = {sw_activecd/2} unused = 1\n\
             .subckt nokit_nfet d g s b\n.param l = 1 w = 1\nXinner d g s b nokit_core\n.ends nokit_nfet\n\
             .subckt nokit_core d g s b\nm1 d g s b core_model\n.model core_model nmos\n+ lint = {1e-8-sw_polycd} wint = {sw_func_a}\n.ends nokit_core\n\
             .subckt nokit_pfet d g s b\nm1 d g s b pmodel\n.model pmodel pmos rsh = {sw_nw_rs_mult}\n.ends nokit_pfet\n",
        )
        .unwrap();
        let terms: Vec<String> = ["sw_polycd", "sw_activecd", "sw_nw_rs_mult"].map(String::from).to_vec();
        let nfet: BTreeSet<String> = ["nokit_nfet".to_string()].into();
        assert_eq!(referenced_terms(&terms, std::slice::from_ref(&models), &nfet).unwrap(), ["sw_polycd", "sw_activecd"]);
        let pfet: BTreeSet<String> = ["nokit_pfet".to_string()].into();
        assert_eq!(referenced_terms(&terms, std::slice::from_ref(&models), &pfet).unwrap(), ["sw_nw_rs_mult"]);
        let missing: BTreeSet<String> = ["nokit_nand".to_string()].into();
        assert!(referenced_terms(&terms, std::slice::from_ref(&models), &missing).is_err());
        std::fs::write(&models, ".subckt nokit_nfet d g s b\nm1 d g s b x\n").unwrap();
        assert!(referenced_terms(&terms, std::slice::from_ref(&models), &nfet).unwrap_err().to_string().contains("no .ends"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn param_pairs_of_one_statement() {
        assert_eq!(
            param_pairs(" l = 1 w = {a + b} nf = 2"),
            vec![("l".to_string(), "1".to_string()), ("w".to_string(), "{a + b}".to_string()), ("nf".to_string(), "2".to_string())]
        );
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
