// ---------------------------------------------------------------------------
// draws.rs : device sigmas from printed mismatch draws
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{anyhow, bail, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use super::{models, short_number, spice_number, Models};
use crate::deck::{self, Template};
use crate::bench::Setup;
use crate::kit::{self, Device, Section};

// ---------------------------------------------------------------------------
// Devices and their printed variables
// ---------------------------------------------------------------------------

/// Netlist geometry is in microns, under the kit's `.option scale=1u`.
pub const MICRON: f64 = 1e-6;

/// FETs whose draws are parameters of the instance's own binned model copy.
const BINNED: [(&str, [&str; 3]); 1] = [("sky130_fd_pr__special_nfet_01v8", ["vth0", "toxe", "voff"])];

/// Variable of every other FET, a parameter of the instance.
const INSTANCE_VARIABLE: &str = "delvto";

#[derive(Clone, Debug, PartialEq)]
pub struct Geometry {
    pub model: String,
    /// Width and length in microns.
    pub w: f64,
    pub l: f64,
}

impl Geometry {
    pub fn of(device: &Device) -> Result<Geometry> {
        let size = |name: &str| -> Result<f64> {
            let text = device.params.get(name).ok_or_else(|| anyhow!("device {} has no {name}", device.name))?;
            let value = spice_number(text)?;
            if value <= 0.0 {
                bail!("device {} has {name}={text}", device.name);
            }
            Ok(value)
        };
        for key in device.params.keys() {
            if key != "w" && key != "l" {
                bail!("device {}: parameter {key} is not a geometry the draws cover", device.name);
            }
        }
        Ok(Geometry { model: device.model.to_ascii_lowercase(), w: size("w")?, l: size("l")? })
    }

    pub fn name(&self) -> String {
        format!("{} w={} l={}", self.model, short_number(self.w), short_number(self.l))
    }

    pub fn key(&self, variable: &str) -> String {
        format!("{} {variable}", self.name())
    }

    fn binned(&self) -> Option<&'static [&'static str; 3]> {
        BINNED.iter().find(|(model, _)| *model == self.model).map(|(_, variables)| variables)
    }

    /// Printed mismatch variables of this device.
    pub fn variables(&self) -> Result<Vec<&'static str>> {
        if let Some(variables) = self.binned() {
            return Ok(variables.to_vec());
        }
        if self.model.starts_with("sky130_fd_pr__") && (self.model.contains("nfet") || self.model.contains("pfet")) {
            return Ok(vec![INSTANCE_VARIABLE]);
        }
        bail!("{}: no printed mismatch variable is known for this model", self.model)
    }
}

/// Every device geometry of the cells, in name order.
pub fn geometries(cells: &[kit::Subckt]) -> Result<Vec<Geometry>> {
    let mut found = BTreeMap::new();
    for cell in cells {
        for device in &cell.devices {
            let geometry = Geometry::of(device).with_context(|| cell.name.clone())?;
            geometry.variables()?;
            found.insert(geometry.name(), geometry);
        }
    }
    if found.is_empty() {
        bail!("the cells hold no devices");
    }
    Ok(found.into_values().collect())
}

// ---------------------------------------------------------------------------
// Model bins
// ---------------------------------------------------------------------------

/// Size range of one binned model copy, in metres.
#[derive(Clone, Debug, PartialEq)]
pub struct Bin {
    pub index: usize,
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

/// Bins of `MODEL__model.N` in a model file.
pub fn parse_bins(text: &str, model: &str) -> Result<Vec<Bin>> {
    let prefix = format!("{}__model.", model.to_ascii_lowercase());
    let mut bins = Vec::new();
    let mut current: Option<(usize, BTreeMap<String, f64>)> = None;
    let finish = |current: Option<(usize, BTreeMap<String, f64>)>, bins: &mut Vec<Bin>| -> Result<()> {
        if let Some((index, sizes)) = current {
            let get = |key: &str| sizes.get(key).copied().ok_or_else(|| anyhow!("{prefix}{index} has no {key}"));
            bins.push(Bin { index, lmin: get("lmin")?, lmax: get("lmax")?, wmin: get("wmin")?, wmax: get("wmax")? });
        }
        Ok(())
    };
    for line in text.lines() {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if lower.starts_with('*') || lower.is_empty() {
            continue;
        }
        if let Some(rest) = lower.strip_prefix('+') {
            if let Some((_, sizes)) = current.as_mut() {
                let joined = rest.replace(" = ", "=").replace("= ", "=").replace(" =", "=");
                for word in joined.split_whitespace() {
                    if let Some((key, value)) = word.split_once('=') {
                        if matches!(key, "lmin" | "lmax" | "wmin" | "wmax") {
                            sizes.insert(key.to_string(), spice_number(value)?);
                        }
                    }
                }
            }
            continue;
        }
        finish(current.take(), &mut bins)?;
        let words: Vec<&str> = lower.split_whitespace().collect();
        if words.len() >= 2 && words[0] == ".model" {
            if let Some(index) = words[1].strip_prefix(&prefix) {
                let index = index.parse().map_err(|_| anyhow!("unparsed bin '{}'", words[1]))?;
                current = Some((index, BTreeMap::new()));
            }
        }
    }
    finish(current, &mut bins)?;
    Ok(bins)
}

/// The one bin that holds the geometry: min <= size < max in both axes.
pub fn choose_bin(bins: &[Bin], geometry: &Geometry) -> Result<usize> {
    let (w, l) = (geometry.w * MICRON, geometry.l * MICRON);
    // sizes at a bin's lower edge belong to it, whatever the rounding of the micron scale
    let tolerance = 1e-9;
    let inside = |value: f64, min: f64, max: f64| value >= min * (1.0 - tolerance) && value < max * (1.0 - tolerance);
    let chosen: Vec<usize> =
        bins.iter().filter(|b| inside(l, b.lmin, b.lmax) && inside(w, b.wmin, b.wmax)).map(|b| b.index).collect();
    match chosen.as_slice() {
        [index] => Ok(*index),
        [] => bail!("{}: no model bin holds it", geometry.name()),
        _ => bail!("{}: bins {chosen:?} all hold it", geometry.name()),
    }
}

/// How one device's draws are printed.
#[derive(Clone, Debug)]
pub struct Printer {
    pub geometry: Geometry,
    pub bin: Option<usize>,
}

impl Printer {
    /// Finds the bin of a binned device in the model files.
    pub fn new(geometry: &Geometry, files: &[PathBuf]) -> Result<Printer> {
        if geometry.binned().is_none() {
            geometry.variables()?;
            return Ok(Printer { geometry: geometry.clone(), bin: None });
        }
        let mut bins = Vec::new();
        for file in files {
            let text = std::fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
            bins.extend(parse_bins(&text, &geometry.model)?);
        }
        if bins.is_empty() {
            bail!("{}: the model files hold no bins", geometry.model);
        }
        Ok(Printer { geometry: geometry.clone(), bin: Some(choose_bin(&bins, geometry)?) })
    }

    /// The ngspice vector of one variable of the instance at `path` (`x3`, `xdut.x2`).
    pub fn vector(&self, path: &str, variable: &str) -> String {
        let path = path.to_ascii_lowercase();
        let model = &self.geometry.model;
        match self.bin {
            Some(bin) => format!("@{path}:{model}__model.{bin}[{variable}]"),
            None => format!("@m.{path}.m{model}[{variable}]"),
        }
    }
}

// ---------------------------------------------------------------------------
// Draw decks
// ---------------------------------------------------------------------------

/// Instances of one deck. Decks of a few hundred devices cost about 5 ms a draw,
/// while 2,000 devices took 61 s and 2 GB.
pub const INSTANCES: usize = 250;

/// Deck text and printed names of one draw deck, names by variable then instance.
pub fn draw_deck(template: &Template, printer: &Printer, models: &Models, seed: u64, index: usize, instances: usize) -> Result<(String, Vec<Vec<String>>)> {
    let geometry = &printer.geometry;
    let variables = geometry.variables()?;
    let mut devices = String::new();
    let mut prints = String::new();
    let mut names = vec![Vec::new(); variables.len()];
    for k in 0..instances {
        devices += &format!("x{k} 0 0 0 0 {} w={} l={}\n", geometry.model, short_number(geometry.w), short_number(geometry.l));
        for (v, variable) in variables.iter().enumerate() {
            let name = format!("d{k}v{v}");
            prints += &format!("let {name} = {}\nprint {name}\n", printer.vector(&format!("x{k}"), variable));
            names[v].push(name);
        }
    }
    let values = BTreeMap::from([
        // the title line is echoed, and a line holding "=" reads as a result
        ("geometry", geometry.name().replace('=', " ")),
        ("deck", index.to_string()),
        ("seed", seed.to_string()),
        ("models", models.text.clone()),
        ("devices", devices.trim_end().to_string()),
        ("prints", prints.trim_end().to_string()),
    ]);
    Ok((template.fill(&values)?, names))
}

/// The draws of one variable of one geometry.
#[derive(Clone, Debug)]
pub struct Drawn {
    pub geometry: Geometry,
    pub variable: String,
    pub values: Vec<f64>,
}

/// Draws `count` instances of every geometry under the section's switches.
pub fn draw(context: &Setup, section: &Section, geometries: &[Geometry], count: usize, seed: u64, jobs: usize) -> Result<Vec<Drawn>> {
    if count < 2 {
        bail!("{count} draws give no sample deviation");
    }
    let template = Template::load(&context.root.join("decks"), "draws.sp")?;
    let mut plans = Vec::new();
    for geometry in geometries {
        let models = models(&context.build, section, &[kit::bins::Usage::new(&geometry.model, geometry.w, geometry.l)])?;
        let printer = Printer::new(geometry, &models.files)?;
        plans.push((printer, models));
    }
    let decks_per_geometry = count.div_ceil(INSTANCES);
    let work: Vec<(usize, usize)> = (0..plans.len()).flat_map(|g| (0..decks_per_geometry).map(move |d| (g, d))).collect();
    let done = AtomicUsize::new(0);
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let results: Vec<Result<Vec<Vec<f64>>>> = pool.install(|| {
        work.par_iter()
            .map(|&(g, d)| {
                let (printer, models) = &plans[g];
                let instances = INSTANCES.min(count - d * INSTANCES);
                let deck_seed = deck::seed(seed, "draws", &printer.geometry.name(), "-", d);
                let (text, names) = draw_deck(&template, printer, models, deck_seed, d, instances)?;
                let flat: Vec<String> = names.iter().flatten().cloned().collect();
                let outcome = context.runner.run(&text, &models.files, &flat)?;
                let mut values = Vec::new();
                for list in &names {
                    let column = list.iter().map(|name| outcome.get(name)).collect::<Result<Vec<f64>>>();
                    values.push(column.with_context(|| format!("{} deck {d}", printer.geometry.name()))?);
                }
                let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
                if finished.is_multiple_of(50) || finished == work.len() {
                    eprintln!("draws: {finished}/{} decks", work.len());
                }
                Ok(values)
            })
            .collect()
    });

    let mut drawn: Vec<Drawn> = Vec::new();
    for (printer, _) in &plans {
        for variable in printer.geometry.variables()? {
            drawn.push(Drawn { geometry: printer.geometry.clone(), variable: variable.to_string(), values: Vec::new() });
        }
    }
    for (&(g, _), result) in work.iter().zip(results) {
        let columns = result?;
        let first = drawn.iter().position(|d| d.geometry == plans[g].0.geometry).ok_or_else(|| anyhow!("lost geometry"))?;
        for (v, column) in columns.into_iter().enumerate() {
            drawn[first + v].values.extend(column);
        }
    }
    Ok(drawn)
}

/// Geometries of every cell of the list.
pub fn cell_geometries(context: &Setup) -> Result<Vec<Geometry>> {
    let mut subckts = Vec::new();
    for entry in &context.cells {
        subckts.push(kit::read_subckt(&context.paths.netlist, &entry.name)?);
    }
    geometries(&subckts)
}

/// One row a variable of every geometry of the cell list, from `count` fresh draws.
pub fn rows(context: &Setup, count: usize, seed: u64, jobs: usize) -> Result<Vec<Row>> {
    let section = super::mismatch_section(context)?;
    let geometries = cell_geometries(context)?;
    let drawn = draw(context, &section, &geometries, count, seed, jobs)?;
    drawn.iter().map(|d| Row::from_draws(d).with_context(|| d.geometry.key(&d.variable))).collect()
}

// ---------------------------------------------------------------------------
// Table
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub key: String,
    pub model: String,
    pub w: f64,
    pub l: f64,
    pub variable: String,
    pub count: usize,
    pub mean: f64,
    pub sigma: f64,
    pub standard_error: f64,
}

impl Row {
    pub fn from_draws(drawn: &Drawn) -> Result<Row> {
        let (mean, sigma) = mean_and_sigma(&drawn.values)?;
        let count = drawn.values.len();
        Ok(Row {
            key: drawn.geometry.key(&drawn.variable),
            model: drawn.geometry.model.clone(),
            w: drawn.geometry.w,
            l: drawn.geometry.l,
            variable: drawn.variable.clone(),
            count,
            mean,
            sigma,
            standard_error: standard_error(sigma, count),
        })
    }

    pub fn relative_error(&self) -> f64 {
        self.standard_error / self.sigma
    }
}

/// Mean and sample deviation. Draws that never vary are an error, because
/// mismatch is on in every draw deck.
pub fn mean_and_sigma(values: &[f64]) -> Result<(f64, f64)> {
    if values.len() < 2 {
        bail!("{} draws give no sample deviation", values.len());
    }
    if values.iter().any(|v| !v.is_finite()) {
        bail!("a draw is not finite");
    }
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    let sigma = (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt();
    if sigma <= 0.0 {
        bail!("the draws do not vary");
    }
    Ok((mean, sigma))
}

/// Standard error of a normal sample deviation.
pub fn standard_error(sigma: f64, count: usize) -> f64 {
    sigma / (2.0 * (count as f64 - 1.0)).sqrt()
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Table {
    pub command: String,
    pub commit: String,
    pub seed: u64,
    pub count: usize,
    pub cpu_seconds: f64,
    pub device: Vec<Row>,
}

impl Table {
    pub fn text(&self) -> Result<String> {
        let header = format!(
            "# Device sigmas from printed mismatch draws, generated by the command\n\
             #   {}\n\
             # at commit {}, seed {}, {} draws a geometry, {:.0} cpu-seconds in ngspice.\n\
             # Generated file: run the command again rather than edit it.\n\n",
            self.command, self.commit, self.seed, self.count, self.cpu_seconds
        );
        Ok(header + &toml::to_string(self)?)
    }

    pub fn row(&self, key: &str) -> Result<&Row> {
        self.device.iter().find(|row| row.key == key).ok_or_else(|| anyhow!("the draws table has no {key}"))
    }

    /// Every row whole and consistent with its own fields.
    pub fn validate(&self) -> Result<()> {
        if self.device.is_empty() {
            bail!("the draws table has no rows");
        }
        if self.command.trim().is_empty() || self.commit.trim().is_empty() {
            bail!("the draws table does not name its run");
        }
        let mut keys = BTreeSet::new();
        for row in &self.device {
            let geometry = Geometry { model: row.model.clone(), w: row.w, l: row.l };
            if !geometry.variables()?.contains(&row.variable.as_str()) {
                bail!("{}: {} is not a printed variable of {}", row.key, row.variable, row.model);
            }
            if row.key != geometry.key(&row.variable) {
                bail!("row key {} does not match its geometry {}", row.key, geometry.key(&row.variable));
            }
            if !keys.insert(row.key.clone()) {
                bail!("{} is in the draws table twice", row.key);
            }
            if row.count != self.count || row.count < 2 {
                bail!("{}: {} draws, the table's run made {}", row.key, row.count, self.count);
            }
            if !row.mean.is_finite() || !row.sigma.is_finite() || row.sigma <= 0.0 {
                bail!("{}: mean {} and sigma {} are not a device sigma", row.key, row.mean, row.sigma);
            }
            let expected = standard_error(row.sigma, row.count);
            if (row.standard_error - expected).abs() > 1e-6 * expected {
                bail!("{}: standard error {} where sigma and count give {expected}", row.key, row.standard_error);
            }
        }
        Ok(())
    }
}

pub fn parse_table(text: &str) -> Result<Table> {
    let table: Table = toml::from_str(text).context("parsing the draws table")?;
    table.validate()?;
    Ok(table)
}

pub fn read_table(path: &Path) -> Result<Table> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_table(&text).with_context(|| format!("in {}", path.display()))
}

// ---------------------------------------------------------------------------
// Fresh draws against the table
// ---------------------------------------------------------------------------

/// Standard errors, the two combined in quadrature, that a fresh sigma may lie from the table's.
pub const FRESH_ERRORS: f64 = 4.0;

#[derive(Clone, Debug, PartialEq)]
pub struct Fresh {
    pub key: String,
    pub table: f64,
    pub table_error: f64,
    pub fresh: f64,
    pub fresh_error: f64,
    /// Difference in combined standard errors.
    pub errors: f64,
}

impl Fresh {
    pub fn new(table: &Row, fresh: &Row) -> Fresh {
        let combined = table.standard_error.hypot(fresh.standard_error);
        Fresh {
            key: table.key.clone(),
            table: table.sigma,
            table_error: table.standard_error,
            fresh: fresh.sigma,
            fresh_error: fresh.standard_error,
            errors: (fresh.sigma - table.sigma).abs() / combined,
        }
    }

    pub fn holds(&self) -> bool {
        self.errors <= FRESH_ERRORS
    }
}

/// Every geometry of the fresh draws held to the table. A geometry the table
/// lacks fails.
pub fn verify(table: &Table, fresh: &[Row]) -> Result<Vec<Fresh>> {
    if fresh.is_empty() {
        bail!("no fresh draws to hold to the table");
    }
    fresh.iter().map(|row| Ok(Fresh::new(table.row(&row.key)?, row))).collect()
}

// ---------------------------------------------------------------------------
// Device sigma routes
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Route {
    pub key: String,
    pub table: f64,
    pub other: f64,
    pub difference_pct: f64,
}

/// The table's device sigmas against another route's, key by key. Every key of
/// either side must be in both, and every pair must agree within `pct` of the
/// table's sigma.
pub fn compare_routes(table: &Table, other: &BTreeMap<String, f64>, pct: f64) -> Result<Vec<Route>> {
    let mut routes = Vec::new();
    let mut faults = Vec::new();
    for row in &table.device {
        let Some(&sigma) = other.get(&row.key) else {
            faults.push(format!("{}: no sigma from the other route", row.key));
            continue;
        };
        let difference_pct = (sigma - row.sigma).abs() / row.sigma * 100.0;
        if !(difference_pct <= pct) {
            faults.push(format!("{}: {:.6e} against {:.6e} in the table, {difference_pct:.3}% apart", row.key, sigma, row.sigma));
        }
        routes.push(Route { key: row.key.clone(), table: row.sigma, other: sigma, difference_pct });
    }
    for key in other.keys() {
        if table.row(key).is_err() {
            faults.push(format!("{key}: not in the draws table"));
        }
    }
    if !faults.is_empty() {
        bail!("device sigma routes disagree beyond {pct}%:\n  {}", faults.join("\n  "));
    }
    Ok(routes)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(model: &str, w: &str) -> Device {
        Device {
            name: "X0".into(),
            drain: "Y".into(),
            gate: "A".into(),
            source: "VGND".into(),
            body: "VNB".into(),
            model: model.into(),
            params: BTreeMap::from([("w".to_string(), w.to_string()), ("l".to_string(), "150000u".to_string())]),
        }
    }

    #[test]
    fn keys_and_variables() {
        let nfet = Geometry::of(&device("sky130_fd_pr__nfet_01v8", "420000u")).unwrap();
        assert_eq!(nfet.key("delvto"), "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 delvto");
        assert_eq!(nfet.variables().unwrap(), vec!["delvto"]);
        let special = Geometry::of(&device("sky130_fd_pr__special_nfet_01v8", "360000u")).unwrap();
        assert_eq!(special.variables().unwrap(), vec!["vth0", "toxe", "voff"]);
        assert!(Geometry::of(&device("sky130_fd_pr__res_generic_po", "1")).unwrap().variables().is_err());
        let mut fingers = device("sky130_fd_pr__nfet_01v8", "420000u");
        fingers.params.insert("nf".into(), "2".into());
        assert!(Geometry::of(&fingers).is_err());
    }

    const BINS: &str = "* bins\n.subckt nokit_fet d g s b\n.param l = 1 w = 1\n\
        msky d g s b nokit_fet__model l = {l} w = {w}\n\
        .model nokit_fet__model.0 nmos\n* flags\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7\n+ level = 54.0\n\
        .model nokit_fet__model.1 nmos\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-7\n.ends\n";

    #[test]
    fn bins_by_size() {
        let bins = parse_bins(BINS, "nokit_fet").unwrap();
        assert_eq!(bins.len(), 2);
        let at = |w: f64| choose_bin(&bins, &Geometry { model: "nokit_fet".into(), w, l: 0.15 });
        assert_eq!(at(0.36).unwrap(), 1);
        assert_eq!(at(0.38).unwrap(), 1);
        // a lower edge belongs to its bin, an upper edge to the next
        assert_eq!(at(0.39).unwrap(), 0);
        assert_eq!(at(0.41).unwrap(), 0);
        assert!(at(0.42).is_err());
        assert!(at(0.35).is_err());
        assert!(parse_bins(".model nokit_fet__model.0 nmos\n+ lmin = 1e-7 lmax = 2e-7\n", "nokit_fet").is_err());
    }

    #[test]
    fn vectors() {
        let geometry = Geometry { model: "sky130_fd_pr__nfet_01v8".into(), w: 0.42, l: 0.15 };
        let printer = Printer { geometry, bin: None };
        assert_eq!(printer.vector("xdut.X2", "delvto"), "@m.xdut.x2.msky130_fd_pr__nfet_01v8[delvto]");
        let geometry = Geometry { model: "sky130_fd_pr__special_nfet_01v8".into(), w: 0.36, l: 0.15 };
        let printer = Printer { geometry, bin: Some(1) };
        assert_eq!(printer.vector("xdut.x2", "vth0"), "@xdut.x2:sky130_fd_pr__special_nfet_01v8__model.1[vth0]");
    }

    fn row(key_w: f64, sigma: f64, count: usize) -> Row {
        let geometry = Geometry { model: "sky130_fd_pr__nfet_01v8".into(), w: key_w, l: 0.15 };
        Row {
            key: geometry.key("delvto"),
            model: geometry.model.clone(),
            w: key_w,
            l: 0.15,
            variable: "delvto".into(),
            count,
            mean: 1e-4,
            sigma,
            standard_error: standard_error(sigma, count),
        }
    }

    fn table() -> Table {
        Table {
            command: "epav draws --count 200000 --seed 7".into(),
            commit: "abc1234".into(),
            seed: 7,
            count: 200_000,
            cpu_seconds: 1.0,
            device: vec![row(0.42, 0.0553, 200_000), row(0.65, 0.0451, 200_000)],
        }
    }

    #[test]
    fn table_round_trip() {
        let text = table().text().unwrap();
        assert!(text.starts_with("# Device sigmas"));
        assert!(text.contains("--seed 7"));
        assert_eq!(parse_table(&text).unwrap(), table());
    }

    #[test]
    fn garbled_tables_fail() {
        let text = table().text().unwrap();
        let cases = [
            text.replace("sigma = 0.0553", "sigma = -0.0553"),
            text.replace("sigma = 0.0553", "sigma = \"wide\""),
            text.replace("w=0.42 l=0.15", "w=0.5 l=0.15"),
            text.replace("count = 200000\nmean", "count = 2000\nmean"),
            text.replace("variable = \"delvto\"", "variable = \"vth0\""),
            text.replace("mean = 0.0001\n", ""),
            text.replace("commit = \"abc1234\"", "commit = \"\""),
            text.replace("cpu_seconds = 1.0", "cpu_seconds = 1.0\nnote = 1"),
            text.replace("sigma = 0.0553", "sigma = 0.0554"),
            text.replace("[[device]]", "[[devices]]"),
            text[..text.len() / 2].to_string(),
        ];
        for (k, case) in cases.iter().enumerate() {
            assert!(parse_table(case).is_err(), "case {k} passed");
        }
        let mut twice = table();
        twice.device.push(twice.device[0].clone());
        assert!(parse_table(&twice.text().unwrap()).is_err());
        let mut empty = table();
        empty.device.clear();
        assert!(parse_table(&empty.text().unwrap()).is_err());
    }

    #[test]
    fn fresh_draws_just_past_four_errors() {
        let held = row(0.42, 0.0553, 200_000);
        let combined = held.standard_error.hypot(standard_error(0.0553, 2000));
        // fresh sigma four combined errors away, then a hair further, either side; the
        // fresh error changes with the fresh sigma, so solve for it
        for side in [1.0, -1.0] {
            let solve = |errors: f64| -> f64 {
                let mut sigma = 0.0553 + side * errors * combined;
                for _ in 0..50 {
                    let c = held.standard_error.hypot(standard_error(sigma, 2000));
                    sigma = 0.0553 + side * errors * c;
                }
                sigma
            };
            let inside = Fresh::new(&held, &row(0.42, solve(4.0 - 1e-9), 2000));
            let outside = Fresh::new(&held, &row(0.42, solve(4.0 + 1e-6), 2000));
            assert!(inside.holds(), "{inside:?}");
            assert!(!outside.holds(), "{outside:?}");
        }
        // a geometry the table lacks fails
        assert!(verify(&table(), &[row(1.0, 0.02, 2000)]).is_err());
        assert!(verify(&table(), &[]).is_err());
        assert_eq!(verify(&table(), &[row(0.42, 0.0553, 2000)]).unwrap().len(), 1);
    }

    #[test]
    fn samples_that_never_vary_fail() {
        assert!(mean_and_sigma(&[0.0; 10]).is_err());
        assert!(mean_and_sigma(&[1.0]).is_err());
        assert!(mean_and_sigma(&[1.0, f64::NAN]).is_err());
        let (mean, sigma) = mean_and_sigma(&[1.0, 2.0, 3.0, 4.0]).unwrap();
        assert_eq!(mean, 2.5);
        assert!((sigma - (5.0f64 / 3.0).sqrt()).abs() < 1e-15);
    }

    #[test]
    fn routes_just_past_their_limit() {
        let table = table();
        let key = |w: &str| format!("sky130_fd_pr__nfet_01v8 w={w} l=0.15 delvto");
        let other = |first: f64| BTreeMap::from([(key("0.42"), first), (key("0.65"), 0.0451)]);
        // 0.5% of 0.0553 either way, then a hair past it
        for side in [1.0, -1.0] {
            assert!(compare_routes(&table, &other(0.0553 * (1.0 + side * 0.004999)), 0.5).is_ok());
            assert!(compare_routes(&table, &other(0.0553 * (1.0 + side * 0.005001)), 0.5).is_err());
        }
        // a factor of two fails
        assert!(compare_routes(&table, &other(2.0 * 0.0553), 0.5).is_err());
        // a key missing on either side fails
        let mut missing = other(0.0553);
        missing.remove(&key("0.65"));
        assert!(compare_routes(&table, &missing, 0.5).is_err());
        let mut extra = other(0.0553);
        extra.insert(key("1"), 0.02);
        assert!(compare_routes(&table, &extra, 0.5).is_err());
        assert!(compare_routes(&table, &other(f64::NAN), 0.5).is_err());
    }
}
