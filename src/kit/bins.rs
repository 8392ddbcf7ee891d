// ---------------------------------------------------------------------------
// kit/bins.rs : device model files cut to the bins in use
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};
use sha2::{Digest, Sha256};

use super::mismatch::{spice_number, split_assignments, strip_inline_comment, words};
use super::{normalise, Device, Subckt};

// ---------------------------------------------------------------------------
// Devices in use
// ---------------------------------------------------------------------------

/// One device model and geometry of a deck. Sizes are the netlist's numbers,
/// before the kit's scale, and None where the instance leaves the size to the
/// device subckt's default.
#[derive(Clone, Debug, PartialEq)]
pub struct Usage {
    pub model: String,
    pub w: Option<f64>,
    pub l: Option<f64>,
    pub nf: f64,
}

impl Usage {
    pub fn new(model: &str, w: f64, l: f64) -> Usage {
        Usage { model: model.to_ascii_lowercase(), w: Some(w), l: Some(l), nf: 1.0 }
    }

    /// The model and geometry of a cell device. A multiplier does not move the
    /// bin, so `m` and `mult` are read past.
    pub fn of(device: &Device) -> Result<Usage> {
        let size = |key: &str| -> Result<Option<f64>> {
            let Some(text) = device.params.get(key) else { return Ok(None) };
            let value = spice_number(text).with_context(|| format!("device {} {key}", device.name))?;
            ensure!(value > 0.0 && value.is_finite(), "device {}: {key}={text} is not a size", device.name);
            Ok(Some(value))
        };
        Ok(Usage { model: device.model.to_ascii_lowercase(), w: size("w")?, l: size("l")?, nf: size("nf")?.unwrap_or(1.0) })
    }
}

/// Every device model and geometry of the cells, each once.
pub fn usages(cells: &[&Subckt]) -> Result<Vec<Usage>> {
    let mut found: Vec<Usage> = Vec::new();
    for cell in cells {
        for device in &cell.devices {
            let usage = Usage::of(device).with_context(|| cell.name.clone())?;
            if !found.contains(&usage) {
                found.push(usage);
            }
        }
    }
    Ok(found)
}

/// Device names of the usages.
pub fn devices(usages: &[Usage]) -> BTreeSet<String> {
    usages.iter().map(|u| u.model.clone()).collect()
}

// ---------------------------------------------------------------------------
// Cut copies of the include list
// ---------------------------------------------------------------------------

/// Folder of the cut copies, under the build folder.
pub const BINS_FOLDER: &str = "models/bins";

/// The include list of a deck with every file that defines a device in use
/// replaced by its cut copy. Files that define none (parameters, globals) are
/// left as they are, so a parameter file can still be swapped by path.
pub fn prune(includes: &[PathBuf], usages: &[Usage], build: &Path) -> Result<Vec<PathBuf>> {
    let devices = devices(usages);
    let mut flat = Vec::new();
    for include in includes {
        let text = flatten(include, &mut Vec::new())?;
        flat.push((include, statements(&text)?));
    }
    let every: Vec<&Statement> = flat.iter().flat_map(|(_, s)| s).collect();
    let scale = scale(&every).context("the model includes")?;

    let mut out = Vec::new();
    for (include, statements) in &flat {
        if !statements.iter().any(|s| defines(s, &devices)) {
            out.push(include.to_path_buf());
            continue;
        }
        let body = cut(statements, usages, scale).with_context(|| include.display().to_string())?;
        let text = format!("* {}, cut to the bins in use\n{body}", include.display());
        out.push(write_copy(build, include, &text)?);
    }
    Ok(out)
}

/// Writes a cut copy under a name from a hash of its text, unless it is
/// there. Benches of several cells are built at once, so the text goes to a
/// name of its own first and is renamed into place.
fn write_copy(build: &Path, source: &Path, text: &str) -> Result<PathBuf> {
    let folder = build.join(BINS_FOLDER);
    fs::create_dir_all(&folder)?;
    let folder = fs::canonicalize(&folder)?;
    let stem = source.file_stem().and_then(|s| s.to_str()).ok_or_else(|| anyhow!("{} has no file name", source.display()))?;
    let hash: String = Sha256::digest(text.as_bytes()).iter().take(8).map(|b| format!("{b:02x}")).collect();
    let path = folder.join(format!("{stem}.{hash}.spice"));
    if fs::read_to_string(&path).ok().as_deref() != Some(text) {
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let staged = folder.join(format!(".{stem}.{}.{count}", std::process::id()));
        fs::write(&staged, text)?;
        fs::rename(&staged, &path)?;
    }
    Ok(path)
}

// ---------------------------------------------------------------------------
// Model text
// ---------------------------------------------------------------------------

/// A file's lines with every include read in its place, in order.
fn flatten(path: &Path, open: &mut Vec<PathBuf>) -> Result<String> {
    let path = normalise(path);
    ensure!(!open.contains(&path), "{} includes itself", path.display());
    let text = fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let base = path.parent().unwrap_or(Path::new(".")).to_path_buf();
    open.push(path.clone());
    let mut out = String::new();
    for line in text.lines() {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("").to_ascii_lowercase();
        match first.as_str() {
            ".include" | ".inc" => {
                let file = words.next().ok_or_else(|| anyhow!("{}: include without a file", path.display()))?;
                out += &flatten(&base.join(file.trim_matches('"').trim_matches('\'')), open)?;
            }
            ".lib" | ".endl" | ".end" => bail!("{}: '{}' in a model include is not read", path.display(), line.trim()),
            _ => {
                out += line;
                out.push('\n');
            }
        }
    }
    open.pop();
    Ok(out)
}

/// One statement: its first line and continuation lines as written, and the
/// joined text without comments.
#[derive(Clone, Debug)]
struct Statement {
    lines: Vec<String>,
    text: String,
    keyword: String,
}

impl Statement {
    fn word(&self, index: usize) -> Option<String> {
        self.text.split_whitespace().nth(index).map(str::to_ascii_lowercase)
    }

    fn write(&self, out: &mut String) {
        for line in &self.lines {
            out.push_str(line);
            out.push('\n');
        }
    }
}

/// Statements of flattened text. Comment lines are dropped, and one inside a
/// continued statement does not end it, as ngspice reads them.
fn statements(text: &str) -> Result<Vec<Statement>> {
    let mut out: Vec<Statement> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let last = out.last_mut().ok_or_else(|| anyhow!("line {}: a continuation with no statement before it", number + 1))?;
            last.lines.push(line.to_string());
            last.text.push(' ');
            last.text.push_str(strip_inline_comment(rest).trim());
            continue;
        }
        let text = strip_inline_comment(trimmed).trim().to_string();
        let keyword = text.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        out.push(Statement { lines: vec![line.to_string()], text, keyword });
    }
    Ok(out)
}

fn defines(statement: &Statement, devices: &BTreeSet<String>) -> bool {
    matches!(statement.keyword.as_str(), ".subckt" | ".model") && statement.word(1).is_some_and(|name| devices.contains(&name))
}

/// The netlist scale of the model text: every `scale` of its `.option` lines,
/// which must be present and agree.
fn scale(statements: &[&Statement]) -> Result<f64> {
    let mut found: Vec<f64> = Vec::new();
    for statement in statements.iter().filter(|s| s.keyword == ".option" || s.keyword == ".options") {
        let words = words(&statement.text)?;
        for (index, word) in words.iter().enumerate() {
            if word.eq_ignore_ascii_case("scale") && words.get(index + 1).is_some_and(|w| w == "=") {
                let value = words.get(index + 2).ok_or_else(|| anyhow!("no value of scale in '{}'", statement.text))?;
                found.push(spice_number(value).with_context(|| format!("scale in '{}'", statement.text))?);
            }
        }
    }
    match found.split_first() {
        None => bail!("no .option sets the scale"),
        Some((first, rest)) if rest.iter().all(|v| same(*v, *first)) => Ok(*first),
        Some(_) => bail!("the .option lines set the scales {found:?}"),
    }
}

// ---------------------------------------------------------------------------
// Subckts and model cards
// ---------------------------------------------------------------------------

/// A top-level statement, or a `.subckt` block through its `.ends`.
enum Item<'a> {
    Line(&'a Statement),
    Block { name: String, statements: &'a [Statement] },
}

fn items(statements: &[Statement]) -> Result<Vec<Item<'_>>> {
    let mut out = Vec::new();
    let mut index = 0;
    while index < statements.len() {
        let statement = &statements[index];
        match statement.keyword.as_str() {
            ".subckt" => {
                let name = statement.word(1).ok_or_else(|| anyhow!("an unnamed .subckt"))?;
                let mut depth = 0;
                let mut end = None;
                for (offset, inner) in statements[index..].iter().enumerate() {
                    match inner.keyword.as_str() {
                        ".subckt" => depth += 1,
                        ".ends" => depth -= 1,
                        _ => {}
                    }
                    if depth == 0 {
                        end = Some(index + offset);
                        break;
                    }
                }
                let end = end.ok_or_else(|| anyhow!("subckt {name} has no .ends"))?;
                out.push(Item::Block { name, statements: &statements[index..=end] });
                index = end + 1;
            }
            ".ends" => bail!("'{}' outside a subckt", statement.text),
            _ => {
                out.push(Item::Line(statement));
                index += 1;
            }
        }
    }
    Ok(out)
}

/// Size limits of a model card, in metres.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Limits {
    lmin: f64,
    lmax: f64,
    wmin: f64,
    wmax: f64,
}

/// What a card's text says of its bin.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Bin {
    /// No size limits: the card serves any size.
    Open,
    /// All four limits as numbers.
    Sized(Limits),
    /// Some limits missing or given by expressions, so it is kept.
    Unread,
}

/// Name (lower case) and bin of a `.model` statement.
fn card(statement: &Statement) -> Result<(String, Bin)> {
    let rest = statement.text.trim_start().get(statement.keyword.len()..).unwrap_or("");
    let (name, rest) = take_word(rest);
    ensure!(!name.is_empty(), "an unnamed .model");
    let name = name.to_ascii_lowercase();
    let rest = rest.trim_start();
    let kind = rest.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(rest.len());
    ensure!(kind > 0, "model {name} has no type");
    let rest = rest[kind..].trim();
    let rest = match rest.strip_prefix('(') {
        Some(inner) => inner.trim_end().strip_suffix(')').ok_or_else(|| anyhow!("model {name}: unclosed parameter list"))?,
        None => rest,
    };
    let (positional, pairs) = split_assignments(rest).with_context(|| format!("model {name}"))?;
    ensure!(positional.is_empty(), "model {name}: unparsed words {positional:?}");

    let mut limits = [None; 4];
    let mut expressions = false;
    for (key, value) in &pairs {
        let Some(slot) = ["lmin", "lmax", "wmin", "wmax"].iter().position(|k| k == key) else { continue };
        if value.starts_with('{') || value.starts_with('\'') {
            expressions = true;
            continue;
        }
        limits[slot] = Some(spice_number(value).with_context(|| format!("model {name} {key}"))?);
    }
    let bin = match limits {
        [Some(lmin), Some(lmax), Some(wmin), Some(wmax)] => Bin::Sized(Limits { lmin, lmax, wmin, wmax }),
        [None, None, None, None] if !expressions => Bin::Open,
        _ => Bin::Unread,
    };
    Ok((name, bin))
}

fn take_word(text: &str) -> (&str, &str) {
    let text = text.trim_start();
    let end = text.find(char::is_whitespace).unwrap_or(text.len());
    (&text[..end], &text[end..])
}

/// The device a card serves: `name` for `name.N`, else the card's own name.
fn base(card: &str) -> &str {
    match card.rsplit_once('.') {
        Some((stem, index)) if !index.is_empty() && index.chars().all(|c| c.is_ascii_digit()) => stem,
        _ => card,
    }
}

/// Bin edges count as inside, with room for the rounding of the scale.
const EDGE: f64 = 1e-9;

fn within(value: f64, min: f64, max: f64) -> bool {
    value >= min - EDGE * min.abs() && value <= max + EDGE * max.abs()
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= EDGE * a.abs().max(b.abs())
}

/// Geometries a card must hold, in metres, as (l, w, nf); None where one of
/// them is unknown and the card is kept.
type Sizes = Option<Vec<(f64, f64, f64)>>;

fn holds(limits: &Limits, (l, w, nf): (f64, f64, f64)) -> bool {
    within(l, limits.lmin, limits.lmax) && (within(w, limits.wmin, limits.wmax) || within(w / nf, limits.wmin, limits.wmax))
}

/// An M line of a block and the model it names.
struct Element {
    model: String,
    /// Whether w, l and nf pass the subckt's own straight through.
    plain: bool,
}

fn element(statement: &Statement) -> Result<Element> {
    let (positional, pairs) = split_assignments(&statement.text).with_context(|| format!("'{}'", statement.text))?;
    ensure!(positional.len() >= 2, "unparsed element '{}'", statement.text);
    let model = positional[positional.len() - 1].to_ascii_lowercase();
    let value = |key: &str| pairs.iter().find(|(k, _)| k == key).map(|(_, v)| v.replace(' ', "").to_ascii_lowercase());
    let passes = |key: &str| value(key).as_deref() == Some(&format!("{{{key}}}"));
    let plain = passes("w") && passes("l") && (value("nf").is_none() || passes("nf"));
    Ok(Element { model, plain })
}

/// Subckt named by an X line.
fn instantiated(statement: &Statement) -> Result<String> {
    let text = statement.text.replace("params:", " ").replace("PARAMS:", " ");
    let (positional, _) = split_assignments(&text).with_context(|| format!("'{}'", statement.text))?;
    ensure!(positional.len() >= 2, "unparsed instance '{}'", statement.text);
    Ok(positional[positional.len() - 1].to_ascii_lowercase())
}

/// The text of one flattened include cut to what the usages need: every
/// top-level statement, the used subckts and those they instantiate, and
/// every `.model` card but a binned one that holds no used geometry.
fn cut(statements: &[Statement], usages: &[Usage], scale: f64) -> Result<String> {
    let items = items(statements)?;
    let blocks: Vec<(&String, &[Statement])> = items
        .iter()
        .filter_map(|item| match item {
            Item::Block { name, statements } => Some((name, *statements)),
            Item::Line(_) => None,
        })
        .collect();
    let devices = devices(usages);

    // subckts in use, and those reached through X lines
    let direct: BTreeSet<String> = blocks.iter().map(|(name, _)| (*name).clone()).filter(|name| devices.contains(name)).collect();
    let mut kept = direct.clone();
    let mut queue: Vec<String> = direct.iter().cloned().collect();
    while let Some(name) = queue.pop() {
        for (_, body) in blocks.iter().filter(|(n, _)| **n == name) {
            for statement in inner(body).filter(|s| s.keyword.starts_with('x')) {
                let child = instantiated(statement)?;
                if blocks.iter().any(|(n, _)| **n == child) && kept.insert(child.clone()) {
                    queue.push(child);
                }
            }
        }
    }

    // geometries of one subckt in use, in metres
    let sizes_of = |device: &str| -> Sizes {
        usages
            .iter()
            .filter(|u| u.model == device)
            .map(|u| Some((u.l? * scale, u.w? * scale, u.nf)))
            .collect()
    };

    // what each block's M lines ask of a card by the device it serves
    let mut asked: Vec<(String, String, Sizes)> = Vec::new();
    for (name, body) in blocks.iter().filter(|(n, _)| kept.contains(*n)) {
        for statement in inner(body).filter(|s| s.keyword.starts_with('m')) {
            let element = element(statement).with_context(|| format!("subckt {name}"))?;
            let sizes = if direct.contains(*name) && element.plain { sizes_of(name) } else { None };
            asked.push(((*name).clone(), element.model, sizes));
        }
    }

    // cards of each scope, and what they are asked to hold
    let local: Vec<(&String, BTreeSet<String>)> = blocks
        .iter()
        .filter(|(name, _)| kept.contains(*name))
        .map(|(name, body)| (*name, inner(body).filter(|s| s.keyword == ".model").filter_map(|s| s.word(1)).map(|n| base(&n).to_string()).collect()))
        .collect();
    let shadowed = |block: &str, model: &str| local.iter().any(|(name, models)| *name == block && models.contains(model));
    let wanted = |scope: Option<&str>, model: &str| -> Option<Sizes> {
        let mut sources: Vec<Sizes> = Vec::new();
        match scope {
            Some(block) => sources.extend(asked.iter().filter(|(b, m, _)| b == block && m == model).map(|(_, _, sizes)| sizes.clone())),
            None => {
                if devices.contains(model) {
                    sources.push(sizes_of(model));
                }
                sources.extend(asked.iter().filter(|(b, m, _)| m == model && !shadowed(b, m)).map(|(_, _, sizes)| sizes.clone()));
            }
        }
        if sources.is_empty() {
            return None;
        }
        Some(sources.into_iter().try_fold(Vec::new(), |mut all, sizes| {
            all.extend(sizes?);
            Some(all)
        }))
    };
    let keep_card = |statement: &Statement, scope: Option<&str>| -> Result<Option<(String, Bin)>> {
        let (name, bin) = card(statement)?;
        let keep = match (bin, wanted(scope, base(&name))) {
            (Bin::Open | Bin::Unread, _) => true,
            // a card inside a block that nothing there names is kept; one at the
            // top that nothing names serves no device in use
            (Bin::Sized(_), None) => scope.is_some(),
            (Bin::Sized(_), Some(None)) => true,
            (Bin::Sized(limits), Some(Some(sizes))) => sizes.iter().any(|&size| holds(&limits, size)),
        };
        Ok(keep.then_some((name, bin)))
    };

    // the copy, in the file's order
    let mut out = String::new();
    let mut kept_cards: Vec<(Option<String>, String, Bin)> = Vec::new();
    for item in &items {
        match item {
            Item::Line(statement) if statement.keyword == ".model" => {
                if let Some((name, bin)) = keep_card(statement, None)? {
                    kept_cards.push((None, name, bin));
                    statement.write(&mut out);
                }
            }
            Item::Line(statement) => statement.write(&mut out),
            Item::Block { name, statements } if kept.contains(name) => {
                let mut depth = 0;
                for statement in statements.iter() {
                    match statement.keyword.as_str() {
                        ".subckt" => depth += 1,
                        ".ends" => depth -= 1,
                        _ => {}
                    }
                    if depth == 1 && statement.keyword == ".model" {
                        match keep_card(statement, Some(name)).with_context(|| format!("subckt {name}"))? {
                            Some((card_name, bin)) => kept_cards.push((Some(name.clone()), card_name, bin)),
                            None => continue,
                        }
                    }
                    statement.write(&mut out);
                }
            }
            Item::Block { .. } => {}
        }
    }

    // every used geometry keeps a card
    let top: BTreeSet<String> = items
        .iter()
        .filter_map(|item| match item {
            Item::Line(s) if s.keyword == ".model" => s.word(1).map(|n| base(&n).to_string()),
            _ => None,
        })
        .collect();
    let left = |scope: Option<&String>, model: &str| -> Vec<Bin> {
        kept_cards.iter().filter(|(s, n, _)| s.as_ref() == scope && base(n) == model).map(|(_, _, bin)| *bin).collect()
    };
    for (block, model, sizes) in asked.iter().filter(|(b, _, _)| direct.contains(b)) {
        let label = format!("subckt {block}, model {model}");
        if shadowed(block, model) {
            covered(&label, &left(Some(block), model), sizes)?;
        } else {
            ensure!(top.contains(model), "{label}: the file holds no card of the model");
            covered(&label, &left(None, model), sizes)?;
        }
    }
    for device in devices.iter().filter(|d| !direct.contains(*d) && top.contains(*d)) {
        covered(&format!("model {device}"), &left(None, device), &sizes_of(device))?;
    }
    Ok(out)
}

/// Every geometry of a model keeps a card that holds it.
fn covered(label: &str, cards: &[Bin], sizes: &Sizes) -> Result<()> {
    if cards.iter().any(|bin| !matches!(bin, Bin::Sized(_))) {
        return Ok(());
    }
    let Some(sizes) = sizes else {
        ensure!(!cards.is_empty(), "{label}: no card is left");
        return Ok(());
    };
    for &(l, w, nf) in sizes {
        ensure!(
            cards.iter().any(|bin| matches!(bin, Bin::Sized(limits) if holds(limits, (l, w, nf)))),
            "{label}: no bin holds w={w:.4e} m l={l:.4e} m nf={nf}"
        );
    }
    Ok(())
}

/// Statements directly inside a block, without its own `.subckt` and `.ends`
/// or those of any block nested in it.
fn inner(body: &[Statement]) -> impl Iterator<Item = &Statement> {
    let mut depth = 0;
    body.iter().filter(move |s| {
        match s.keyword.as_str() {
            ".subckt" => {
                depth += 1;
                return false;
            }
            ".ends" => {
                depth -= 1;
                return false;
            }
            _ => {}
        }
        depth == 1
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SCALE: f64 = 1e-6;

    /// A made-up kit file: one device subckt of two bins, a subckt it
    /// instantiates, one nothing uses, and a top-level card of another device.
    const KIT: &str = "\
* nokit models
.param nokit_corner = 1
.option scale=1.0u
.subckt nokit_nfet d g s b mult=1
.param l = 1 w = 1 nf = 1
+ nokit_vth = {nokit_corner*0.01}
Mnokit_nfet d g s b nokit_model l = {l} w = {w} nf = {nf}
* + deltox = 0
+ delvto = {nokit_vth}
.model nokit_model.0 nmos
+ level = 54 lmin = 1.5e-07 lmax = 1e-06
+ wmin = 4.2e-07 wmax = 1e-06
.model nokit_model.1 nmos
+ level = 54 lmin = 1e-06 lmax = 2e-06 wmin = 4.2e-07 wmax = 1e-06
xnokit_guard d b nokit_guard
.ends nokit_nfet
.subckt nokit_guard a b
dnokit a b nokit_diode
.model nokit_diode d is = 1e-15
.ends nokit_guard
.subckt nokit_unused d g s b
Mnokit_unused d g s b nokit_unused_model l = {l} w = {w}
.model nokit_unused_model.0 nmos lmin = 1e-07 lmax = 1e-05 wmin = 1e-07 wmax = 1e-05
.ends nokit_unused
.model nokit_top.0 pmos lmin = 1e-07 lmax = 1e-05 wmin = 1e-07 wmax = 1e-05
.model nokit_resistor r rsh = 10
";

    fn cut_text(text: &str, usages: &[Usage]) -> Result<String> {
        cut(&statements(text)?, usages, SCALE)
    }

    fn cards(text: &str) -> Vec<String> {
        text.lines().filter(|l| l.starts_with(".model")).map(|l| l.split_whitespace().nth(1).unwrap().to_string()).collect()
    }

    fn nfet(w: f64, l: f64) -> Usage {
        Usage::new("nokit_nfet", w, l)
    }

    #[test]
    fn cut_keeps_parameters_used_subckts_and_their_bins() {
        let text = cut_text(KIT, &[nfet(0.42, 0.15)]).unwrap();
        assert_eq!(cards(&text), ["nokit_model.0", "nokit_diode", "nokit_resistor"]);
        assert!(text.contains(".param nokit_corner = 1\n.option scale=1.0u\n"), "{text}");
        assert!(text.contains("+ nokit_vth = {nokit_corner*0.01}\n"), "{text}");
        assert!(text.contains("+ delvto = {nokit_vth}\n"), "{text}");
        assert!(text.contains("+ wmin = 4.2e-07 wmax = 1e-06\n"), "{text}");
        assert!(!text.contains("nokit_unused") && !text.contains("* nokit"), "{text}");
    }

    #[test]
    fn subckt_kept_through_another() {
        let text = cut_text(KIT, &[nfet(0.42, 0.15)]).unwrap();
        assert!(text.contains(".subckt nokit_guard a b\n") && text.contains(".ends nokit_guard\n"), "{text}");
        let guard = cut_text(KIT, &[Usage::new("nokit_guard", 1.0, 1.0)]).unwrap();
        assert!(guard.contains(".subckt nokit_guard") && !guard.contains(".subckt nokit_nfet"), "{guard}");
    }

    #[test]
    fn bin_edges_inclusive() {
        let kept = |w: f64, l: f64| cards(&cut_text(KIT, &[nfet(w, l)]).unwrap());
        let both = ["nokit_model.0", "nokit_model.1", "nokit_diode", "nokit_resistor"];
        let first = ["nokit_model.0", "nokit_diode", "nokit_resistor"];
        let second = ["nokit_model.1", "nokit_diode", "nokit_resistor"];
        // lmin and the shared edge at 1 um, where both bins stay
        assert_eq!(kept(0.5, 0.15), first);
        assert_eq!(kept(0.5, 1.0), both);
        assert_eq!(kept(0.5, 1.0001), second);
        assert_eq!(kept(0.5, 0.9999), first);
        // lmax of the second bin, and just past it
        assert_eq!(kept(0.5, 2.0), second);
        assert!(cut_text(KIT, &[nfet(0.5, 2.0001)]).is_err());
        assert!(cut_text(KIT, &[nfet(0.5, 0.1499)]).is_err());
        // wmin and wmax, and just past each
        assert_eq!(kept(0.42, 0.5), first);
        assert_eq!(kept(1.0, 0.5), first);
        assert!(cut_text(KIT, &[nfet(0.4199, 0.5)]).is_err());
        assert!(cut_text(KIT, &[nfet(1.0001, 0.5)]).is_err());
    }

    #[test]
    fn fingers_keep_the_bin_of_each_width() {
        let fingers = Usage { nf: 2.0, ..nfet(1.6, 0.15) };
        assert_eq!(cards(&cut_text(KIT, &[fingers]).unwrap()), ["nokit_model.0", "nokit_diode", "nokit_resistor"]);
        let several = [nfet(0.5, 0.15), nfet(0.5, 1.5)];
        assert_eq!(cards(&cut_text(KIT, &several).unwrap()).len(), 4);
    }

    #[test]
    fn unknown_size_keeps_every_bin() {
        let open = Usage { w: None, ..nfet(0.5, 0.15) };
        assert_eq!(cards(&cut_text(KIT, &[open]).unwrap()).len(), 4);
    }

    #[test]
    fn top_level_bins_of_a_device_in_use() {
        let text = cut_text(KIT, &[Usage::new("nokit_top", 1.0, 1.0)]).unwrap();
        assert_eq!(cards(&text), ["nokit_top.0", "nokit_resistor"]);
        let error = format!("{:#}", cut_text(KIT, &[Usage::new("nokit_top", 20.0, 1.0)]).unwrap_err());
        assert!(error.contains("nokit_top") && error.contains("no bin"), "{error}");
    }

    #[test]
    fn geometry_without_a_bin_fails() {
        let error = format!("{:#}", cut_text(KIT, &[nfet(5.0, 0.15)]).unwrap_err());
        assert!(error.contains("nokit_nfet") && error.contains("nokit_model") && error.contains("no bin"), "{error}");
    }

    #[test]
    fn garbled_card_fails() {
        let error = |text: String| format!("{:#}", cut_text(&text, &[nfet(0.5, 0.15)]).unwrap_err());
        assert!(error(KIT.replace("+ wmin = 4.2e-07 wmax = 1e-06", "+ wmin = 4.2e-07 wmax")).contains("unparsed word 'wmax'"));
        assert!(error(KIT.replace("lmin = 1.5e-07", "lmin = 1.5x-07")).contains("nokit_model.0 lmin"));
        assert!(error(KIT.replace(".model nokit_model.1 nmos", ".model")).contains("no type"));
        assert!(error(format!("+ lmin = 1\n{KIT}")).contains("continuation"));
        assert!(error(KIT.replace(".ends nokit_nfet\n", "")).contains("no .ends"));
    }

    #[test]
    fn expression_limits_keep_the_card() {
        let expression = KIT.replace("lmin = 1e-06 lmax = 2e-06", "lmin = {1e-06} lmax = 2e-06");
        assert_eq!(cards(&cut_text(&expression, &[nfet(0.5, 0.15)]).unwrap()).len(), 4);
    }

    #[test]
    fn scale_from_the_option_lines() {
        let read = |text: &str| {
            let statements = statements(text).unwrap();
            scale(&statements.iter().collect::<Vec<_>>())
        };
        assert_eq!(read(KIT).unwrap(), 1e-6);
        assert_eq!(read(".option scale=1.0u\n.options parser scale=1u\n").unwrap(), 1e-6);
        assert!(read(".param nokit = 1\n.option gmin=1e-12\n").is_err());
        assert!(read(".option scale=1.0u\n.options parser scale=1n\n").is_err());
    }

    #[test]
    fn pruned_copies_flatten_their_includes() {
        let folder = std::env::temp_dir().join(format!("nokit-bins-{}", std::process::id()));
        let build = folder.join("build");
        fs::create_dir_all(folder.join("kit/nested")).unwrap();
        let (body, tail) = KIT.split_at(KIT.find(".subckt nokit_guard").unwrap());
        fs::write(folder.join("kit/nested/guard.spice"), tail).unwrap();
        fs::write(folder.join("kit/devices.spice"), format!("{body}.include \"nested/guard.spice\"\n.param nokit_after = 2\n")).unwrap();
        fs::write(folder.join("kit/parameters.spice"), ".param nokit_global = 3\n").unwrap();
        let includes = [folder.join("kit/parameters.spice"), folder.join("kit/devices.spice")];

        let pruned = prune(&includes, &[nfet(0.42, 0.15)], &build).unwrap();
        assert_eq!(pruned[0], includes[0]);
        assert!(pruned[1].starts_with(fs::canonicalize(build.join(BINS_FOLDER)).unwrap()));
        let text = fs::read_to_string(&pruned[1]).unwrap();
        assert!(!text.contains(".include"), "{text}");
        assert!(text.find(".subckt nokit_guard").unwrap() < text.find(".param nokit_after").unwrap(), "{text}");
        assert_eq!(prune(&includes, &[nfet(0.42, 0.15)], &build).unwrap(), pruned);
        assert_ne!(prune(&includes, &[nfet(0.42, 1.5)], &build).unwrap()[1], pruned[1]);

        // no scale in any include
        let bare = [folder.join("kit/parameters.spice"), folder.join("kit/nested/guard.spice")];
        let error = format!("{:#}", prune(&bare, &[Usage::new("nokit_guard", 1.0, 1.0)], &build).unwrap_err());
        assert!(error.contains("scale"), "{error}");
        fs::remove_dir_all(&folder).unwrap();
    }
}
