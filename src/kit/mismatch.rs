// ---------------------------------------------------------------------------
// kit/mismatch.rs : printed mismatch variables and their device sigmas
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Component, Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{anyhow, bail, Context, Result};

use crate::deck::Template;
use crate::kit::{self, Device, Section, Subckt};
use crate::spice::Runner;

/// The term a printed variable must hold, compared without spaces or case.
const SWITCH_TERM: &str = "mc_mm_switch*agauss";

/// The parameter that stands in for every AGAUSS draw of the copied model text.
const GAUSS_PARAM: &str = "epav_gauss";

// ---------------------------------------------------------------------------
// Printed variables
// ---------------------------------------------------------------------------

/// One printed mismatch variable of one device of a cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Variable {
    /// Instance name in the cell netlist (X2).
    pub device: String,
    pub model: String,
    /// Width and length as the device subckt sees them (0.42, 0.15).
    pub w: f64,
    pub l: f64,
    /// delvto, or vth0, toxe and voff of a model card.
    pub name: String,
    /// The ngspice vector that prints it for the cell's instance.
    pub vector: String,
}

impl Variable {
    pub fn geometry_key(&self) -> String {
        format!("{} w={} l={} {}", self.model, number_text(self.w), number_text(self.l), self.name)
    }

    /// The same variable on another instance of the cell.
    pub fn on_instance(&self, from: &str, to: &str) -> Result<Variable> {
        let (from, to) = (from.to_ascii_lowercase(), to.to_ascii_lowercase());
        let vector = if let Some(rest) = self.vector.strip_prefix(&format!("@m.{from}.")) {
            format!("@m.{to}.{rest}")
        } else if let Some(rest) = self.vector.strip_prefix(&format!("@{from}.")) {
            format!("@{to}.{rest}")
        } else {
            bail!("vector {} does not belong to instance {from}", self.vector);
        };
        Ok(Variable { vector, ..self.clone() })
    }
}

/// Every printed variable of every device of a cell, in netlist order, found
/// in the model text read through `models` (the include set of the cell).
/// A variable is an instance parameter of the device's M line whose expression,
/// directly or through a `.param` of the device subckt, holds the mismatch
/// switch times AGAUSS, or a parameter of the model card the device bins to
/// that holds it.
pub fn variables(subckt: &Subckt, models: &[PathBuf], prefix: &str) -> Result<Vec<Variable>> {
    let prefix = prefix.to_ascii_lowercase();
    let files = kit::include_closure(models)?;
    let mut statements = Vec::new();
    for file in &files {
        let text = fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
        statements.extend(statements_of(&text));
    }
    let scale = scale_of(&statements)?;

    let mut found: BTreeMap<String, DeviceModel> = BTreeMap::new();
    let mut out = Vec::new();
    for device in &subckt.devices {
        let name = device.model.to_ascii_lowercase();
        if !found.contains_key(&name) {
            let model = device_model(&statements, &name).with_context(|| format!("{}: device {}", subckt.name, device.name))?;
            found.insert(name.clone(), model);
        }
        let printed = device_variables(device, &found[&name], scale, &prefix)
            .with_context(|| format!("{}: device {}", subckt.name, device.name))?;
        if printed.is_empty() {
            bail!("{}: device {} ({}) has no mismatch variable", subckt.name, device.name, device.model);
        }
        out.extend(printed);
    }
    Ok(out)
}

fn device_variables(device: &Device, model: &DeviceModel, scale: f64, prefix: &str) -> Result<Vec<Variable>> {
    let (w, l) = geometry(device)?;
    let element = &model.element;
    if element.get("w") != Some("{w}") || element.get("l") != Some("{l}") {
        bail!("{}: the M line does not pass the subckt's w and l", model.name);
    }
    let card = choose_card(&model.cards, &element.model, l * scale, w * scale)?;

    let device_name = device.name.to_ascii_lowercase();
    let variable = |name: &str, vector: String| Variable {
        device: device.name.clone(),
        model: device.model.clone(),
        w,
        l,
        name: name.to_string(),
        vector,
    };
    let mut out = Vec::new();
    for (key, value) in &element.params {
        if holds_switch(value, &model.params) {
            out.push(variable(key, format!("@m.{prefix}.{device_name}.{}[{key}]", element.name)));
        }
    }
    for (key, value) in &card.params {
        if holds_switch(value, &model.params) {
            out.push(variable(key, format!("@{prefix}.{device_name}:{}[{key}]", card.name)));
        }
    }
    Ok(out)
}

/// Width and length of a cell device. Any other instance parameter is refused,
/// because the geometry key holds only these two.
fn geometry(device: &Device) -> Result<(f64, f64)> {
    for key in device.params.keys() {
        if key != "w" && key != "l" {
            bail!("unsupported instance parameter {key}");
        }
    }
    let read = |key: &str| -> Result<f64> {
        let text = device.params.get(key).ok_or_else(|| anyhow!("no {key}"))?;
        let value = spice_number(text)?;
        if !(value > 0.0 && value.is_finite()) {
            bail!("{key} = {text} is not a size");
        }
        Ok(value)
    };
    Ok((read("w")?, read("l")?))
}

/// Whether an expression holds the switch term, itself or through the named
/// parameters it uses.
fn holds_switch(expression: &str, params: &BTreeMap<String, String>) -> bool {
    let mut seen = BTreeSet::new();
    holds_through(expression, params, &mut seen)
}

fn holds_through(expression: &str, params: &BTreeMap<String, String>, seen: &mut BTreeSet<String>) -> bool {
    let compact: String = expression.chars().filter(|c| !c.is_whitespace()).collect::<String>().to_ascii_lowercase();
    if compact.contains(SWITCH_TERM) {
        return true;
    }
    for name in identifiers(&compact) {
        if let Some(value) = params.get(&name) {
            if seen.insert(name) && holds_through(value, params, seen) {
                return true;
            }
        }
    }
    false
}

pub(crate) fn identifiers(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut current = String::new();
    let mut number = false;
    for c in text.chars() {
        if c.is_ascii_alphanumeric() || c == '_' {
            if current.is_empty() {
                number = c.is_ascii_digit() || c == '.';
            }
            current.push(c);
        } else {
            if !current.is_empty() && !number {
                out.push(current.clone());
            }
            current.clear();
        }
    }
    if !current.is_empty() && !number {
        out.push(current);
    }
    out
}

// ---------------------------------------------------------------------------
// Finger groups
// ---------------------------------------------------------------------------

/// Devices of one model and geometry on the same gate, bulk and unordered
/// pair of drain and source, as device names per group, in netlist order.
pub fn finger_groups(subckt: &Subckt) -> Vec<Vec<String>> {
    #[derive(PartialEq)]
    struct Finger<'a> {
        model: String,
        params: &'a BTreeMap<String, String>,
        gate: &'a str,
        body: &'a str,
        channel: [&'a str; 2],
    }

    let mut keys: Vec<Finger> = Vec::new();
    let mut groups: Vec<Vec<String>> = Vec::new();
    for device in &subckt.devices {
        let mut channel = [device.drain.as_str(), device.source.as_str()];
        channel.sort();
        let key = Finger { model: device.model.to_ascii_lowercase(), params: &device.params, gate: &device.gate, body: &device.body, channel };
        match keys.iter().position(|k| *k == key) {
            Some(index) => groups[index].push(device.name.clone()),
            None => {
                keys.push(key);
                groups.push(vec![device.name.clone()]);
            }
        }
    }
    groups
}

// ---------------------------------------------------------------------------
// Model text
// ---------------------------------------------------------------------------

/// Statements of a SPICE file, with comment lines dropped and continuation
/// lines joined. A comment line inside a continued statement does not end it.
pub(crate) fn statements_of(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = strip_inline_comment(line);
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match (trimmed.strip_prefix('+'), out.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => out.push(trimmed.to_string()),
        }
    }
    out
}

/// Cuts a `;` or `$` comment that starts a word outside braces and quotes.
pub(crate) fn strip_inline_comment(line: &str) -> &str {
    let mut depth = 0usize;
    let mut quoted = false;
    let mut previous = ' ';
    for (index, c) in line.char_indices() {
        match c {
            '{' if !quoted => depth += 1,
            '}' if !quoted => depth = depth.saturating_sub(1),
            '\'' => quoted = !quoted,
            ';' | '$' if depth == 0 && !quoted && previous.is_whitespace() => return &line[..index],
            _ => {}
        }
        previous = c;
    }
    line
}

/// Words of a statement: `=` alone, and braced or quoted expressions whole.
pub(crate) fn words(text: &str) -> Result<Vec<String>> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        if c.is_whitespace() {
            index += 1;
            continue;
        }
        if c == '=' {
            out.push("=".to_string());
            index += 1;
            continue;
        }
        let start = index;
        let mut depth = 0usize;
        let mut quoted = false;
        while index < chars.len() {
            let c = chars[index];
            match c {
                '{' if !quoted => depth += 1,
                '}' if !quoted => {
                    if depth == 0 {
                        bail!("unbalanced braces in '{text}'");
                    }
                    depth -= 1;
                }
                '\'' => quoted = !quoted,
                _ if depth == 0 && !quoted && (c.is_whitespace() || c == '=') => break,
                _ => {}
            }
            index += 1;
        }
        if depth != 0 || quoted {
            bail!("unclosed expression in '{text}'");
        }
        out.push(chars[start..index].iter().collect());
    }
    Ok(out)
}

pub(crate) type Pairs = Vec<(String, String)>;

/// Leading positional words and the `name = value` pairs after them, names in lower case.
pub(crate) fn split_assignments(text: &str) -> Result<(Vec<String>, Pairs)> {
    let words = words(text)?;
    let mut positional = Vec::new();
    let mut pairs = Vec::new();
    let mut index = 0;
    while index < words.len() {
        if words.get(index + 1).is_some_and(|w| w == "=") {
            let value = words.get(index + 2).filter(|w| *w != "=").ok_or_else(|| anyhow!("no value for {} in '{text}'", words[index]))?;
            pairs.push((words[index].to_ascii_lowercase(), value.clone()));
            index += 3;
        } else if words[index] == "=" || !pairs.is_empty() {
            bail!("unparsed word '{}' in '{text}'", words[index]);
        } else {
            positional.push(words[index].clone());
            index += 1;
        }
    }
    Ok((positional, pairs))
}

/// The netlist scale: every `scale` of the `.option` lines, which must agree, or 1.
fn scale_of(statements: &[String]) -> Result<f64> {
    let mut scale: Option<f64> = None;
    for statement in statements {
        let keyword = statement.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if keyword != ".option" && keyword != ".options" {
            continue;
        }
        let (_, pairs) = split_assignments(&statement[keyword.len()..])?;
        for (key, value) in pairs {
            if key == "scale" {
                let value = spice_number(&value)?;
                if scale.is_some_and(|s| !same(s, value)) {
                    bail!("the model text sets two scales");
                }
                scale = Some(value);
            }
        }
    }
    Ok(scale.unwrap_or(1.0))
}

#[derive(Clone, Debug)]
struct Element {
    name: String,
    model: String,
    params: Pairs,
}

impl Element {
    fn get(&self, key: &str) -> Option<&str> {
        self.params.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str())
    }
}

#[derive(Clone, Debug)]
struct Card {
    name: String,
    params: Pairs,
}

/// A device subckt of the kit: its parameters, its one M line and its model cards.
#[derive(Clone, Debug)]
struct DeviceModel {
    name: String,
    params: BTreeMap<String, String>,
    element: Element,
    cards: Vec<Card>,
}

fn device_model(statements: &[String], name: &str) -> Result<DeviceModel> {
    let starts: Vec<usize> = statements
        .iter()
        .enumerate()
        .filter(|(_, s)| {
            let mut words = s.split_whitespace();
            words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next().is_some_and(|w| w.eq_ignore_ascii_case(name))
        })
        .map(|(index, _)| index)
        .collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => bail!("the model text defines no subckt {name}"),
        _ => bail!("the model text defines subckt {name} {} times", starts.len()),
    };

    let mut params = BTreeMap::new();
    let mut elements = Vec::new();
    let mut cards = Vec::new();
    let (_, header) = split_assignments(&statements[start].replace("params:", " ").replace("PARAMS:", " "))?;
    params.extend(header);
    let mut ended = false;
    for statement in &statements[start + 1..] {
        let keyword = statement.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        match keyword.as_str() {
            ".ends" => {
                ended = true;
                break;
            }
            ".subckt" => bail!("subckt {name} holds another subckt"),
            ".param" => {
                let (positional, pairs) = split_assignments(&statement[keyword.len()..])?;
                if !positional.is_empty() {
                    bail!("subckt {name}: unparsed '{statement}'");
                }
                params.extend(pairs);
            }
            ".model" => {
                let mut rest = statement[keyword.len()..].trim().to_string();
                let card_name = take_word(&mut rest).ok_or_else(|| anyhow!("subckt {name}: unnamed model"))?;
                take_word(&mut rest).ok_or_else(|| anyhow!("subckt {name}: model {card_name} has no type"))?;
                let rest = rest.trim();
                let rest = match rest.strip_prefix('(') {
                    Some(inner) => inner.strip_suffix(')').ok_or_else(|| anyhow!("subckt {name}: unclosed model {card_name}"))?,
                    None => rest,
                };
                let (positional, pairs) = split_assignments(rest)?;
                if !positional.is_empty() {
                    bail!("subckt {name}: unparsed model {card_name}");
                }
                cards.push(Card { name: card_name.to_ascii_lowercase(), params: pairs });
            }
            _ if keyword.starts_with('m') => {
                let (positional, pairs) = split_assignments(statement)?;
                if positional.len() < 5 {
                    bail!("subckt {name}: unparsed '{statement}'");
                }
                elements.push(Element {
                    name: positional[0].to_ascii_lowercase(),
                    model: positional[positional.len() - 1].to_ascii_lowercase(),
                    params: pairs,
                });
            }
            _ if keyword.starts_with('x') => bail!("subckt {name} instantiates another subckt"),
            _ => {}
        }
    }
    if !ended {
        bail!("subckt {name} has no .ends");
    }
    if elements.len() != 1 {
        bail!("subckt {name} holds {} M lines, not one", elements.len());
    }
    Ok(DeviceModel { name: name.to_string(), params, element: elements.remove(0), cards })
}

fn take_word(rest: &mut String) -> Option<String> {
    let trimmed = rest.trim_start();
    let end = trimmed.find(char::is_whitespace).unwrap_or(trimmed.len());
    if end == 0 {
        return None;
    }
    let word = trimmed[..end].to_string();
    *rest = trimmed[end..].to_string();
    Some(word)
}

/// The model card a device of `l` and `w` (metres) uses: the card named
/// `model` alone, or the one bin `model.N` with lmin <= l < lmax and
/// wmin <= w < wmax. A size on the top edge of a bin is taken only where no
/// bin holds it by that rule.
fn choose_card<'a>(cards: &'a [Card], model: &str, l: f64, w: f64) -> Result<&'a Card> {
    if let Some(card) = cards.iter().find(|c| c.name == model) {
        return Ok(card);
    }
    let prefix = format!("{model}.");
    let mut bins = Vec::new();
    for card in cards.iter().filter(|c| c.name.strip_prefix(&prefix).is_some_and(|n| !n.is_empty() && n.chars().all(|c| c.is_ascii_digit()))) {
        let limit = |key: &str| -> Result<f64> {
            let value = card.params.iter().find(|(k, _)| k == key).ok_or_else(|| anyhow!("model {} has no {key}", card.name))?;
            spice_number(&value.1)
        };
        bins.push((card, [limit("lmin")?, limit("lmax")?, limit("wmin")?, limit("wmax")?]));
    }
    if bins.is_empty() {
        bail!("no model card {model}");
    }
    for closed in [false, true] {
        let held: Vec<&Card> = bins
            .iter()
            .filter(|(_, [lmin, lmax, wmin, wmax])| in_bin(l, *lmin, *lmax, closed) && in_bin(w, *wmin, *wmax, closed))
            .map(|(card, _)| *card)
            .collect();
        match held.len() {
            0 => continue,
            1 => return Ok(held[0]),
            _ => bail!("l {l:e} w {w:e} lies in {} bins of {model}", held.len()),
        }
    }
    bail!("l {l:e} w {w:e} lies in no bin of {model}")
}

fn in_bin(value: f64, min: f64, max: f64, closed: bool) -> bool {
    let above = same(value, min) || value > min;
    let below = value < max && !same(value, max);
    above && (below || (closed && same(value, max)))
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

/// A SPICE number with its scale suffix (420000u, 1e+06u, 1.5e-07, 2meg).
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut end = 0;
    while end < bytes.len() {
        let c = bytes[end];
        let exponent = c == b'e'
            && end > 0
            && (bytes.get(end + 1).is_some_and(u8::is_ascii_digit)
                || (matches!(bytes.get(end + 1), Some(b'+' | b'-')) && bytes.get(end + 2).is_some_and(u8::is_ascii_digit)));
        let sign = (c == b'+' || c == b'-') && (end == 0 || bytes[end - 1] == b'e');
        if c.is_ascii_digit() || c == b'.' || exponent || sign {
            end += 1;
        } else {
            break;
        }
    }
    let mantissa: f64 = lower[..end].parse().map_err(|_| anyhow!("unparsed number '{text}'"))?;
    let suffix = &lower[end..];
    let power: i32 = if suffix.is_empty() {
        0
    } else if suffix.starts_with("meg") {
        6
    } else if suffix.starts_with("mil") {
        return Ok(mantissa * 25.4e-6);
    } else {
        match suffix.as_bytes()[0] {
            b't' => 12,
            b'g' => 9,
            b'k' => 3,
            b'm' => -3,
            b'u' => -6,
            b'n' => -9,
            b'p' => -12,
            b'f' => -15,
            b'a' => -18,
            _ => bail!("unparsed number '{text}'"),
        }
    };
    // Dividing by an exact power of ten keeps 420000u at the double nearest 0.42.
    let ten = 10f64.powi(power.abs());
    Ok(if power < 0 { mantissa / ten } else { mantissa * ten })
}

/// A size or value as text, with its rounding noise dropped (0.42, 1).
fn number_text(value: f64) -> String {
    let text = format!("{value:.9}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

// ---------------------------------------------------------------------------
// AGAUSS at a set value
// ---------------------------------------------------------------------------

/// One line with every `AGAUSS(a,b,n)` drawn at `epav_gauss` standard deviations,
/// written `AGAUSS(a+b/n*epav_gauss,0,1)`. The call is kept with no spread,
/// because ngspice turns a `.param` that calls AGAUSS into a function before
/// numparam reads it, and the kit's `.param x = {a} + b*AGAUSS(..)` lines parse
/// only by that route.
pub fn substitute_agauss(line: &str) -> Result<String> {
    let lower = line.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut out = String::new();
    let mut position = 0;
    while let Some(found) = lower[position..].find("agauss") {
        let start = position + found;
        let after = start + "agauss".len();
        let bounded = start == 0 || !(bytes[start - 1].is_ascii_alphanumeric() || bytes[start - 1] == b'_');
        let open = after + (lower.len() - after - lower[after..].trim_start().len());
        if !bounded || bytes.get(open) != Some(&b'(') {
            out.push_str(&line[position..after]);
            position = after;
            continue;
        }

        // arguments at the top level of the call
        let mut depth = 0usize;
        let mut commas = Vec::new();
        let mut close = None;
        for (index, &c) in bytes.iter().enumerate().skip(open) {
            match c {
                b'(' => depth += 1,
                b')' => {
                    depth -= 1;
                    if depth == 0 {
                        close = Some(index);
                        break;
                    }
                }
                b',' if depth == 1 => commas.push(index),
                _ => {}
            }
        }
        let close = close.ok_or_else(|| anyhow!("unclosed AGAUSS in '{line}'"))?;
        if commas.len() != 2 {
            bail!("AGAUSS without three arguments in '{line}'");
        }
        let argument = |from: usize, to: usize| -> Result<String> {
            let text = line[from + 1..to].trim();
            if text.is_empty() {
                bail!("empty AGAUSS argument in '{line}'");
            }
            substitute_agauss(text)
        };
        let mean = argument(open, commas[0])?;
        let spread = argument(commas[0], commas[1])?;
        let sigmas = argument(commas[1], close)?;
        out.push_str(&line[position..after]);
        out.push_str(&format!("((({mean})+({spread})/({sigmas})*{GAUSS_PARAM}),0,1)"));
        position = close + 1;
    }
    out.push_str(&line[position..]);
    Ok(out)
}

/// A model file with every AGAUSS of its statement lines set by `epav_gauss`.
/// Comment lines and lines without AGAUSS stay byte for byte.
pub fn substitute_text(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    for line in text.split_inclusive('\n') {
        let comment = line.trim_start().starts_with('*');
        if comment || !line.to_ascii_lowercase().contains("agauss") {
            out.push_str(line);
        } else {
            let (body, ending) = match line.strip_suffix("\r\n") {
                Some(body) => (body, "\r\n"),
                None => match line.strip_suffix('\n') {
                    Some(body) => (body, "\n"),
                    None => (line, ""),
                },
            };
            out.push_str(&substitute_agauss(body)?);
            out.push_str(ending);
        }
    }
    Ok(out)
}

static WRITERS: AtomicUsize = AtomicUsize::new(0);

/// Copies of `files` under `folder`, at their own absolute paths, so that
/// relative includes between them still meet. Returns the copy of each file.
fn mirror(files: &[PathBuf], folder: &Path) -> Result<Vec<PathBuf>> {
    let mut copies = Vec::new();
    for file in files {
        let absolute = if file.is_absolute() { file.clone() } else { std::env::current_dir()?.join(file) };
        let relative: PathBuf = absolute.components().filter(|c| matches!(c, Component::Normal(_))).collect();
        let copy = folder.join(relative);

        let bytes = fs::read(file).with_context(|| format!("reading {}", file.display()))?;
        let content = match String::from_utf8(bytes) {
            Ok(text) => substitute_text(&text).with_context(|| format!("{}", file.display()))?.into_bytes(),
            Err(error) => {
                let bytes = error.into_bytes();
                if bytes.to_ascii_lowercase().windows(6).any(|w| w == b"agauss") {
                    bail!("{}: AGAUSS in a file that is not UTF-8", file.display());
                }
                bytes
            }
        };
        if fs::read(&copy).ok().as_deref() != Some(content.as_slice()) {
            let parent = copy.parent().ok_or_else(|| anyhow!("no folder for {}", copy.display()))?;
            fs::create_dir_all(parent)?;
            // written aside and renamed, so a parallel reader never sees half a file
            let writer = WRITERS.fetch_add(1, Ordering::SeqCst);
            let name = copy.file_name().unwrap_or_default().to_string_lossy();
            let partial = parent.join(format!(".{name}.{}.{writer}", std::process::id()));
            fs::write(&partial, &content)?;
            fs::rename(&partial, &copy)?;
        }
        copies.push(copy);
    }
    Ok(copies)
}

// ---------------------------------------------------------------------------
// Device sigmas
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DeviceSigma {
    pub nominal: f64,
    pub sigma: f64,
}

/// The value of each variable's whole expression with every AGAUSS at 0
/// (nominal) and the size of its change with AGAUSS at 1 (sigma), by geometry
/// key, from two ngspice runs over one instance per geometry. The section's
/// parameters are kept, with mismatch on and process variation off.
pub fn device_sigmas(section: &Section, variables: &[Variable], runner: &Runner, build: &Path) -> Result<BTreeMap<String, DeviceSigma>> {
    if variables.is_empty() {
        bail!("no mismatch variables to evaluate");
    }

    // one instance per geometry
    let mut sizes: Vec<(String, f64, f64)> = Vec::new();
    for variable in variables {
        let size = (variable.model.clone(), variable.w, variable.l);
        if !sizes.contains(&size) {
            sizes.push(size);
        }
    }
    let devices: Vec<Device> = sizes
        .iter()
        .enumerate()
        .map(|(index, (model, w, l))| Device {
            name: format!("X{index}"),
            drain: "d".into(),
            gate: "g".into(),
            source: "s".into(),
            body: "b".into(),
            model: model.clone(),
            params: BTreeMap::from([("w".to_string(), number_text(*w)), ("l".to_string(), number_text(*l))]),
        })
        .collect();
    let mut text = String::from(".subckt epav_geometries d g s b\n");
    for device in &devices {
        text += &format!("{} d g s b {} w={} l={}\n", device.name, device.model, device.params["w"], device.params["l"]);
    }
    text += ".ends epav_geometries\n";
    let geometries = Subckt { name: "epav_geometries".into(), ports: ["d", "g", "s", "b"].map(String::from).to_vec(), devices, text };

    // the printed variables of those instances
    let models: BTreeSet<String> = geometries.models();
    let include_set = kit::include_set(section, &models)?;
    let printed = variables_of_geometries(&geometries, &include_set)?;
    let wanted: BTreeSet<String> = variables.iter().map(Variable::geometry_key).collect();
    let mut names = Vec::new();
    let mut vectors = String::new();
    for key in &wanted {
        let vector = printed.get(key).ok_or_else(|| anyhow!("{key} is not a printed variable of its model"))?;
        let name = format!("g{}", names.len());
        vectors += &format!("let {name} = {vector}\nprint {name}\n");
        names.push((key.clone(), name));
    }

    // model copies with AGAUSS as a parameter
    let closure = kit::include_closure(&include_set)?;
    // absolute, because each deck runs in its own folder
    let folder = build.join("kit/agauss");
    fs::create_dir_all(&folder)?;
    let copies = mirror(&closure, &folder.canonicalize()?)?;
    let copy_of: BTreeMap<&PathBuf, &PathBuf> = closure.iter().zip(&copies).collect();
    let mut models_text = kit::switch_lines(&section.params, 0, 1).with_context(|| format!("section {}", section.name))?;
    for file in &include_set {
        let copy = copy_of.get(file).ok_or_else(|| anyhow!("no copy of {}", file.display()))?;
        models_text += &format!(".include \"{}\"\n", copy.display());
    }

    // AGAUSS at 0 and at 1
    let template = Template { name: "device.sp".into(), text: include_str!("../../decks/device.sp").into() };
    let expected: Vec<String> = names.iter().map(|(_, name)| name.clone()).collect();
    let mut values = Vec::new();
    for gauss in [0, 1] {
        let fields = BTreeMap::from([
            ("title", format!("{} geometries, AGAUSS at {gauss}", sizes.len())),
            ("gauss", gauss.to_string()),
            ("models", models_text.clone()),
            ("geometries", geometries.text.clone()),
            ("vectors", vectors.clone()),
        ]);
        let deck = template.fill(&fields)?;
        let outcome = runner.run(&deck, &copies, &expected)?;
        if !outcome.is_clean() {
            bail!("device sigma deck at AGAUSS {gauss} failed: {:?} {:?}", outcome.errors, outcome.failed);
        }
        values.push(outcome);
    }

    let mut out = BTreeMap::new();
    for (key, name) in &names {
        let nominal = values[0].get(name)?;
        let sigma = (values[1].get(name)? - nominal).abs();
        if !(sigma.is_finite() && sigma > 0.0) {
            bail!("{key}: AGAUSS at 1 changes it by {sigma}");
        }
        out.insert(key.clone(), DeviceSigma { nominal, sigma });
    }
    Ok(out)
}

/// Printed variables of the geometry instances by geometry key.
fn variables_of_geometries(geometries: &Subckt, include_set: &[PathBuf]) -> Result<BTreeMap<String, String>> {
    let mut out = BTreeMap::new();
    for variable in variables(geometries, include_set, "xdut")? {
        out.insert(variable.geometry_key(), variable.vector);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn substitutes_every_agauss() {
        let line = "+ swx = {a+sw*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w) + exp(agauss (x, max(1,2), 3))}";
        assert_eq!(
            substitute_agauss(line).unwrap(),
            "+ swx = {a+sw*MC_MM_SWITCH*AGAUSS(((0)+(1.0)/(1)*epav_gauss),0,1)/sqrt(l*w) + exp(agauss(((x)+(max(1,2))/(3)*epav_gauss),0,1))}"
        );
        let plain = "+ delvto = {swx_vth*(0.008*8/l+0.992)} magauss_x = 1\r\n";
        assert_eq!(substitute_agauss(plain).unwrap(), plain);
        let text = format!("* AGAUSS(0,1,1) in a comment\n{plain}.param p = {{AGAUSS(1,2,4)}}\n");
        assert_eq!(
            substitute_text(&text).unwrap(),
            format!("* AGAUSS(0,1,1) in a comment\n{plain}.param p = {{AGAUSS(((1)+(2)/(4)*epav_gauss),0,1)}}\n")
        );
    }

    #[test]
    fn garbled_agauss_fails() {
        assert!(substitute_agauss(".param p = {AGAUSS(0,1)}").is_err());
        assert!(substitute_agauss(".param p = {AGAUSS(0,1,1}").is_err());
        assert!(substitute_agauss(".param p = {AGAUSS(0,,1)}").is_err());
    }

    fn made_up_cell() -> Subckt {
        let text = ".subckt nokit_inv A VGND VNB VPB VPWR Y\n\
            X0 Y A VGND VNB nokit_nfet w=420000u l=150000u\n\
            X1 VGND A Y VNB nokit_nfet w=420000u l=150000u\n\
            X2 Y A VPWR VPB nokit_pfet w=1e+06u l=150000u\n\
            X3 Y B VGND VNB nokit_nfet w=420000u l=150000u\n\
            X4 Y A VGND VNB nokit_nfet w=650000u l=150000u\n\
            X5 VPWR A Y VPB nokit_pfet w=1e+06u l=150000u\n.ends\n";
        kit::parse_subckt(text, "nokit_inv").unwrap()
    }

    #[test]
    fn fingers_share_a_group() {
        assert_eq!(finger_groups(&made_up_cell()), vec![
            vec!["X0".to_string(), "X1".to_string()],
            vec!["X2".to_string(), "X5".to_string()],
            vec!["X3".to_string()],
            vec!["X4".to_string()],
        ]);
    }

    const FET: &str = "* made-up binned FET\n.option scale=1.0u\n\
        .subckt nokit_fet d g s b mult=1\n+\n.param l = 1 w = 1 ; sizes\n\
        + swx = {2e-3*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n\
        mnokit_fet d g s b nokit_model l = {l} w = {w}\n* + delvto = {swx*2}\n+ delvto = {swx*2} nrd = {0.1/w}\n\
        .model nokit_model.0 nmos\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7\n\
        + vth0 = {0.4+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(3e-3/sqrt(l*w*mult))} k1 = 0.5\n\
        .model nokit_model.1 nmos\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-7\n\
        + vth0 = {0.3+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(3e-3/sqrt(l*w*mult))} k1 = 0.5\n.ends nokit_fet\n";

    fn fet() -> (DeviceModel, f64) {
        let statements = statements_of(FET);
        (device_model(&statements, "nokit_fet").unwrap(), scale_of(&statements).unwrap())
    }

    #[test]
    fn bin_from_netlist_scale() {
        let (model, scale) = fet();
        assert_eq!(scale, 1e-6);
        let pick = |w: f64| choose_card(&model.cards, "nokit_model", 0.15 * scale, w * scale).map(|c| c.name.clone());
        assert_eq!(pick(0.36).unwrap(), "nokit_model.1");
        assert_eq!(pick(0.389).unwrap(), "nokit_model.1");
        assert_eq!(pick(0.39).unwrap(), "nokit_model.0");
        assert_eq!(pick(0.42).unwrap(), "nokit_model.0");
        assert!(pick(0.3599).is_err());
        assert!(pick(0.4201).is_err());
        assert!(choose_card(&model.cards, "nokit_model", 0.1801e-6, 0.36e-6).is_err());
    }

    #[test]
    fn variables_of_a_made_up_fet() {
        let (model, scale) = fet();
        let cell = kit::parse_subckt(".subckt nokit_cell A Y\nX7 Y A 0 0 nokit_fet w=360000u l=150000u\n.ends\n", "nokit_cell").unwrap();
        let found = device_variables(&cell.devices[0], &model, scale, "xdut").unwrap();
        let vectors: Vec<&str> = found.iter().map(|v| v.vector.as_str()).collect();
        assert_eq!(vectors, vec!["@m.xdut.x7.mnokit_fet[delvto]", "@xdut.x7:nokit_model.1[vth0]"]);
        let moved: Vec<String> = found.iter().map(|v| v.on_instance("xdut", "xs3").unwrap().vector).collect();
        assert_eq!(moved, vec!["@m.xs3.x7.mnokit_fet[delvto]", "@xs3.x7:nokit_model.1[vth0]"]);
        assert!(found[0].on_instance("xs1", "xs3").is_err());
        assert_eq!(found[0].geometry_key(), "nokit_fet w=0.36 l=0.15 delvto");
        assert_eq!((found[1].w, found[1].l), (0.36, 0.15));

        let outside = kit::parse_subckt(".subckt nokit_cell A Y\nX7 Y A 0 0 nokit_fet w=350000u l=150000u\n.ends\n", "nokit_cell").unwrap();
        assert!(device_variables(&outside.devices[0], &model, scale, "xdut").is_err());
        let extra = kit::parse_subckt(".subckt nokit_cell A Y\nX7 Y A 0 0 nokit_fet w=360000u l=150000u nf=2\n.ends\n", "nokit_cell").unwrap();
        assert!(device_variables(&extra.devices[0], &model, scale, "xdut").is_err());
    }

    #[test]
    fn garbled_model_text_fails() {
        assert!(device_model(&statements_of(".subckt nokit_fet d g s b\nm1 d g s b m\n"), "nokit_fet").is_err());
        assert!(device_model(&statements_of(".subckt nokit_fet d g s b\n.ends\n"), "nokit_fet").is_err());
        assert!(device_model(&statements_of(FET), "nokit_other").is_err());
        assert!(device_model(&statements_of(&format!("{FET}{FET}")), "nokit_fet").is_err());
        assert!(device_model(&statements_of(".subckt nokit_fet d g s b\nm1 d g s b m l = {l\n.ends\n"), "nokit_fet").is_err());
        assert!(scale_of(&statements_of(".option scale=1u\n.option scale=1n\n")).is_err());
    }

    #[test]
    fn numbers_with_suffixes() {
        assert_eq!(spice_number("420000u").unwrap(), 0.42);
        assert_eq!(spice_number("1e+06u").unwrap(), 1.0);
        assert_eq!(spice_number("1.5e-07").unwrap(), 1.5e-7);
        assert_eq!(spice_number("2meg").unwrap(), 2e6);
        assert_eq!(spice_number("-3.5").unwrap(), -3.5);
        assert!(spice_number("u").is_err());
        assert!(spice_number("1.2.3").is_err());
        assert!(spice_number("4q").is_err());
        assert_eq!(number_text(0.42), "0.42");
        assert_eq!(number_text(1.0), "1");
        assert_eq!(number_text(0.65), "0.65");
    }
}
