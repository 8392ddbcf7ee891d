// ---------------------------------------------------------------------------
// library.rs : sigma tables and budget inputs as written
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use liberty_parser::liberty::Group;
use liberty_parser::Value;

use crate::char::Table;
use crate::kit::shipped::unquote;

// ---------------------------------------------------------------------------
// Sigma tables
// ---------------------------------------------------------------------------

/// The four sigma tables of a timing group: delay and transition of each output edge.
pub const SIGMA_TABLES: [(&str, bool, What); 4] = [
    ("ocv_sigma_cell_rise", true, What::Delay),
    ("ocv_sigma_cell_fall", false, What::Delay),
    ("ocv_sigma_rise_transition", true, What::Transition),
    ("ocv_sigma_fall_transition", false, What::Transition),
];

/// The sigma type every table must carry.
pub const SIGMA_TYPE: &str = "early_and_late";

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum What {
    Delay,
    Transition,
}

impl What {
    pub fn word(self) -> &'static str {
        match self {
            What::Delay => "delay",
            What::Transition => "transition",
        }
    }
}

pub fn sigma_table_name(output_rise: bool, what: What) -> &'static str {
    SIGMA_TABLES.iter().find(|(_, rise, kind)| *rise == output_rise && *kind == what).map(|(name, _, _)| *name).unwrap_or("")
}

/// Sigma tables of one timing group, each as read or the reason it cannot be used.
#[derive(Clone, Debug, PartialEq)]
pub struct TimingSigma {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub tables: BTreeMap<String, Result<Table, String>>,
}

impl TimingSigma {
    pub fn table(&self, output_rise: bool, what: What) -> Result<&Table> {
        let name = sigma_table_name(output_rise, what);
        match self.tables.get(name) {
            Some(Ok(table)) => Ok(table),
            Some(Err(reason)) => bail!("{name}: {reason}"),
            None => bail!("no {name} in the timing group"),
        }
    }
}

/// Sigma tables of every timing group of one cell in a written library.
pub fn read_sigma(path: &Path, cell: &str) -> Result<Vec<TimingSigma>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_sigma(&text, cell).with_context(|| format!("in {}", path.display()))
}

pub fn parse_sigma(text: &str, cell: &str) -> Result<Vec<TimingSigma>> {
    let libraries = liberty_parser::parse_lib(text).map_err(|error| anyhow!("Liberty syntax: {error}"))?;
    let [library] = libraries.0.as_slice() else {
        bail!("expected one library group");
    };
    let time_unit = library.simple_attribute("time_unit").and_then(value_text).unwrap_or_default();
    if time_unit != "1ns" {
        bail!("time_unit is '{time_unit}', the sigma tables are read in ns");
    }
    let mut templates = BTreeMap::new();
    for group in library.subgroups.iter().filter(|g| g.type_ == "ocv_table_template" || g.type_ == "lu_table_template") {
        let variable = |name: &str| group.simple_attribute(name).and_then(value_text).unwrap_or_default();
        templates.insert(unquote(&group.name), (variable("variable_1"), variable("variable_2")));
    }
    let cell_group = library
        .subgroups
        .iter()
        .find(|g| g.type_ == "cell" && unquote(&g.name) == cell)
        .ok_or_else(|| anyhow!("no cell {cell}"))?;

    let mut timings = Vec::new();
    for pin in cell_group.subgroups.iter().filter(|g| g.type_ == "pin") {
        for timing in pin.subgroups.iter().filter(|g| g.type_ == "timing") {
            let related_pin = timing.simple_attribute("related_pin").and_then(value_text).ok_or_else(|| anyhow!("a timing group of {} has no related_pin", unquote(&pin.name)))?;
            let timing_type = timing.simple_attribute("timing_type").and_then(value_text).unwrap_or_else(|| "combinational".to_string());
            let mut tables = BTreeMap::new();
            for (name, _, _) in SIGMA_TABLES {
                let mut groups = timing.subgroups.iter().filter(|g| g.type_ == name);
                let Some(group) = groups.next() else { continue };
                let table = if groups.next().is_some() {
                    Err("written twice".to_string())
                } else {
                    sigma_table(group, &templates).map_err(|e| format!("{e:#}"))
                };
                tables.insert(name.to_string(), table);
            }
            timings.push(TimingSigma { pin: unquote(&pin.name), related_pin, timing_type, tables });
        }
    }
    Ok(timings)
}

/// One sigma table with its own indices, checked for type, template axes and values.
fn sigma_table(group: &Group, templates: &BTreeMap<String, (String, String)>) -> Result<Table> {
    let sigma_type = group.simple_attribute("sigma_type").and_then(value_text).unwrap_or_default();
    if sigma_type != SIGMA_TYPE {
        bail!("sigma_type is '{sigma_type}', not {SIGMA_TYPE}");
    }
    let template = unquote(&group.name);
    let (first, second) = templates.get(&template).ok_or_else(|| anyhow!("no template {template}"))?;
    if first != "input_net_transition" || second != "total_output_net_capacitance" {
        bail!("template {template} has axes {first} and {second}");
    }
    let index = |name: &str| -> Result<Vec<f64>> {
        match group.complex_attribute(name).map(Vec::as_slice) {
            Some([Value::FloatGroup(numbers)]) if numbers.len() >= 2 => Ok(numbers.clone()),
            _ => bail!("no own {name} of two or more points"),
        }
    };
    let (index_1, index_2) = (index("index_1")?, index("index_2")?);
    let rows = group.complex_attribute("values").ok_or_else(|| anyhow!("no values"))?;
    let mut values = Vec::new();
    for row in rows {
        match row {
            Value::FloatGroup(numbers) => values.push(numbers.clone()),
            _ => bail!("a values row is not a number list"),
        }
    }
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("values are not {} by {}", index_1.len(), index_2.len());
    }
    if values.iter().flatten().any(|v| !(v.is_finite() && *v >= 0.0)) {
        bail!("a sigma is negative or not finite");
    }
    for index in [&index_1, &index_2] {
        if index.windows(2).any(|w| !(w[1] > w[0])) {
            bail!("index {index:?} is not increasing");
        }
    }
    Ok(Table { index_1, index_2, values })
}

fn value_text(value: &Value) -> Option<String> {
    match value {
        Value::String(text) | Value::Expression(text) => Some(text.trim().trim_matches('"').to_string()),
        _ => None,
    }
}

// ---------------------------------------------------------------------------
// Depth derates
// ---------------------------------------------------------------------------

/// Early and late derates of one cell as written: by path depth, and by
/// path distance where `distances` is not empty, one row a depth.
#[derive(Clone, Debug, PartialEq)]
pub struct Derates {
    pub depths: Vec<f64>,
    pub distances: Vec<f64>,
    pub early: Vec<Vec<f64>>,
    pub late: Vec<Vec<f64>>,
}

impl Derates {
    /// Early and late derate at a depth of the written index, at distance 0.
    pub fn at(&self, depth: usize) -> Result<(f64, f64)> {
        let k = self
            .depths
            .iter()
            .position(|&d| d == depth as f64)
            .ok_or_else(|| anyhow!("depth {depth} is not in the written index {:?}", self.depths))?;
        if let Some(&first) = self.distances.first() {
            if first != 0.0 {
                bail!("the distance index starts at {first}, not at 0");
            }
        }
        Ok((self.early[k][0], self.late[k][0]))
    }

    /// Early and late derate at a depth and distance, as STA takes them:
    /// bilinear inside the index, the last distance's column held past it.
    /// A depth outside the depth index, a negative distance, or a table by
    /// depth alone is an error.
    pub fn interpolate(&self, depth: f64, distance: f64) -> Result<(f64, f64)> {
        self.interpolate_with(depth, distance, &|v| v)
    }

    /// As `interpolate`, on each stored value mapped through `map` first.
    pub fn interpolate_with(&self, depth: f64, distance: f64, map: &dyn Fn(f64) -> f64) -> Result<(f64, f64)> {
        if self.distances.is_empty() {
            bail!("the derates are indexed by depth alone");
        }
        if !(distance >= 0.0) {
            bail!("distance {distance} is negative");
        }
        let (Some(&first), Some(&last)) = (self.depths.first(), self.depths.last()) else {
            bail!("no depths");
        };
        if !(depth >= first && depth <= last) {
            bail!("depth {depth} lies outside the written index {first} to {last}");
        }
        let (i, t) = segment(&self.depths, depth);
        let held = distance.min(*self.distances.last().expect("checked not empty"));
        if held < self.distances[0] {
            bail!("distance {distance} lies below the index's first, {}", self.distances[0]);
        }
        let (j, u) = segment(&self.distances, held);
        let value = |rows: &Vec<Vec<f64>>| {
            let at = |a: usize, b: usize| map(rows[a][b]);
            let (i1, j1) = ((i + 1).min(self.depths.len() - 1), (j + 1).min(self.distances.len() - 1));
            (1.0 - t) * (1.0 - u) * at(i, j) + t * (1.0 - u) * at(i1, j) + (1.0 - t) * u * at(i, j1) + t * u * at(i1, j1)
        };
        Ok((value(&self.early), value(&self.late)))
    }
}

/// The interval of an increasing index that holds `x`, and the share of the
/// way into it. A point on the last entry is the end of the last interval.
fn segment(index: &[f64], x: f64) -> (usize, f64) {
    if index.len() == 1 {
        return (0, 0.0);
    }
    let k = index.windows(2).position(|pair| x <= pair[1]).unwrap_or(index.len() - 2);
    (k, (x - index[k]) / (index[k + 1] - index[k]))
}

pub fn read_derates(path: &Path, cell: &str) -> Result<Derates> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_derates(&text, cell).with_context(|| format!("{cell} in {}", path.display()))
}

/// The derates a cell names by ocv_derate_group, from its own or the
/// library's ocv_derate group, indexed through the factors' template.
pub fn parse_derates(text: &str, cell: &str) -> Result<Derates> {
    let libraries = liberty_parser::parse_lib(text).map_err(|error| anyhow!("Liberty syntax: {error}"))?;
    let [library] = libraries.0.as_slice() else {
        bail!("expected one library group");
    };
    let cell_group = library
        .subgroups
        .iter()
        .find(|g| g.type_ == "cell" && unquote(&g.name) == cell)
        .ok_or_else(|| anyhow!("no cell {cell}"))?;
    let name = cell_group.simple_attribute("ocv_derate_group").and_then(value_text).ok_or_else(|| anyhow!("no ocv_derate_group"))?;
    let groups: Vec<&Group> = cell_group
        .subgroups
        .iter()
        .chain(library.subgroups.iter())
        .filter(|g| g.type_ == "ocv_derate" && unquote(&g.name) == name)
        .collect();
    let [derate] = groups.as_slice() else {
        bail!("{} ocv_derate groups named {name}", groups.len());
    };
    let mut early = None;
    let mut late = None;
    for factors in derate.subgroups.iter().filter(|g| g.type_ == "ocv_derate_factors") {
        let template_name = unquote(&factors.name);
        let template = library
            .subgroups
            .iter()
            .find(|g| g.type_ == "ocv_table_template" && unquote(&g.name) == template_name)
            .ok_or_else(|| anyhow!("no ocv_table_template {template_name}"))?;
        let variable = template.simple_attribute("variable_1").and_then(value_text).unwrap_or_default();
        if variable != "path_depth" {
            bail!("template {template_name} is indexed by '{variable}', not path_depth");
        }
        let numbers = |group: &Group, attribute: &str| -> Result<Vec<f64>> {
            match group.complex_attribute(attribute).map(Vec::as_slice) {
                Some([Value::FloatGroup(numbers)]) => Ok(numbers.clone()),
                _ => bail!("{} {attribute} is not one list of numbers", group.type_),
            }
        };
        let depths = numbers(template, "index_1")?;
        let distances = match template.simple_attribute("variable_2").and_then(value_text).as_deref() {
            None => Vec::new(),
            Some("path_distance") => numbers(template, "index_2")?,
            Some(other) => bail!("template {template_name} has variable_2 '{other}', not path_distance"),
        };
        let rows: Vec<Vec<f64>> = match factors.complex_attribute("values").map(Vec::as_slice) {
            Some(values) if !values.is_empty() => values
                .iter()
                .map(|value| match value {
                    Value::FloatGroup(numbers) => Ok(numbers.clone()),
                    _ => bail!("ocv_derate_factors values are not lists of numbers"),
                })
                .collect::<Result<_>>()?,
            _ => bail!("ocv_derate_factors has no values"),
        };
        let rows = if distances.is_empty() {
            let [row] = rows.as_slice() else {
                bail!("{} value rows for a table by depth alone", rows.len());
            };
            if row.len() != depths.len() {
                bail!("{} values for {} depths", row.len(), depths.len());
            }
            row.iter().map(|&v| vec![v]).collect()
        } else {
            if rows.len() != depths.len() || rows.iter().any(|r| r.len() != distances.len()) {
                bail!("values of {} rows for {} depths of {} distances", rows.len(), depths.len(), distances.len());
            }
            rows
        };
        if rows.iter().flatten().any(|v| !v.is_finite()) {
            bail!("a derate of {template_name} is not finite");
        }
        let increasing = |index: &[f64]| index.windows(2).all(|pair| pair[1] > pair[0]);
        if !increasing(&depths) || !increasing(&distances) {
            bail!("template {template_name} has an index that does not increase");
        }
        let slot = match factors.simple_attribute("derate_type").and_then(value_text).as_deref() {
            Some("early") => &mut early,
            Some("late") => &mut late,
            other => bail!("ocv_derate_factors of derate_type {other:?}"),
        };
        if slot.is_some() {
            bail!("ocv_derate {name} has two factors of one derate_type");
        }
        *slot = Some((depths, distances, rows));
    }
    let (Some((early_depths, early_distances, early)), Some((late_depths, late_distances, late))) = (early, late) else {
        bail!("ocv_derate {name} lacks its early or late factors");
    };
    if early_depths != late_depths || early_distances != late_distances {
        bail!("early and late factors of {name} are on other indices");
    }
    Ok(Derates { depths: early_depths, distances: early_distances, early, late })
}

// ---------------------------------------------------------------------------
// Table spreads
// ---------------------------------------------------------------------------

/// Columns of the sigma tables' per-point file.
pub const SPREAD_COLUMNS: [&str; 12] = [
    "arc", "edge", "what", "slew", "load", "samples", "sigma_ps", "plain_ps", "delta_spread_ps", "bootstrap_ps", "plain_bootstrap_ps", "r_squared",
];

#[derive(Clone, Debug, PartialEq)]
pub struct SpreadRow {
    pub arc: String,
    pub edge: String,
    pub what: String,
    pub slew: f64,
    pub load: f64,
    pub delta_spread_ps: f64,
}

pub fn parse_spreads(text: &str) -> Result<Vec<SpreadRow>> {
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let header: Vec<&str> = lines.next().ok_or_else(|| anyhow!("empty file"))?.split('\t').map(str::trim).collect();
    if header != SPREAD_COLUMNS {
        bail!("columns {header:?}, expected {SPREAD_COLUMNS:?}");
    }
    let mut rows = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split('\t').map(str::trim).collect();
        if fields.len() != SPREAD_COLUMNS.len() {
            bail!("unparsed line '{line}'");
        }
        let number = |k: usize| -> Result<f64> {
            let value: f64 = fields[k].parse().map_err(|_| anyhow!("{} '{}' in '{line}'", SPREAD_COLUMNS[k], fields[k]))?;
            if !value.is_finite() {
                bail!("{} is not finite in '{line}'", SPREAD_COLUMNS[k]);
            }
            Ok(value)
        };
        for k in 5..fields.len() {
            number(k)?;
        }
        rows.push(SpreadRow {
            arc: fields[0].to_string(),
            edge: fields[1].to_string(),
            what: fields[2].to_string(),
            slew: number(3)?,
            load: number(4)?,
            delta_spread_ps: number(8)?,
        });
    }
    if rows.is_empty() {
        bail!("no rows");
    }
    Ok(rows)
}

/// Largest delta-method spread of the four table points around (slew, load).
pub fn corner_spread(rows: &[SpreadRow], table: &Table, arc: &str, edge: &str, what: What, slew: f64, load: f64) -> Result<f64> {
    let around = |index: &[f64], x: f64| -> Result<(f64, f64)> {
        index
            .windows(2)
            .find(|w| x > w[0] && x < w[1])
            .map(|w| (w[0], w[1]))
            .ok_or_else(|| anyhow!("{x} lies inside no interval of {index:?}"))
    };
    let (slew_low, slew_high) = around(&table.index_1, slew)?;
    let (load_low, load_high) = around(&table.index_2, load)?;
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-6 * a.abs().max(b.abs());
    let mut worst: Option<f64> = None;
    for s in [slew_low, slew_high] {
        for l in [load_low, load_high] {
            let row = rows
                .iter()
                .find(|r| r.arc == arc && r.edge == edge && r.what == what.word() && same(r.slew, s) && same(r.load, l))
                .ok_or_else(|| anyhow!("no spread of {arc} {edge} {} at slew {s} load {l}", what.word()))?;
            worst = Some(worst.map_or(row.delta_spread_ps, |w: f64| w.max(row.delta_spread_ps)));
        }
    }
    worst.ok_or_else(|| anyhow!("no corner spreads"))
}

/// The Monte Carlo step figure: a line `worst_ps VALUE`.
pub fn parse_step(text: &str) -> Result<f64> {
    let mut found = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"worst_ps") {
            if found.is_some() || words.len() != 2 {
                bail!("unparsed line '{line}'");
            }
            let value: f64 = words[1].parse().map_err(|_| anyhow!("unparsed line '{line}'"))?;
            if !(value.is_finite() && value >= 0.0) {
                bail!("step figure {value} is not a time");
            }
            found = Some(value);
        }
    }
    found.ok_or_else(|| anyhow!("no worst_ps line"))
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const LIBRARY: &str = r#"library ("nokit_check") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    ocv_table_template ("sigma_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("nokit_inv") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                ocv_sigma_cell_rise ("sigma_3_3") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.010");
                }
                ocv_sigma_cell_fall ("sigma_3_3") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.010");
                }
                ocv_sigma_rise_transition ("sigma_3_3") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.010");
                }
                ocv_sigma_fall_transition ("sigma_3_3") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.010");
                }
            }
        }
    }
}
"#;

    fn first(text: &str) -> TimingSigma {
        parse_sigma(text, "nokit_inv").unwrap().remove(0)
    }

    #[test]
    fn reads_all_four_tables() {
        let timing = first(LIBRARY);
        assert_eq!((timing.pin.as_str(), timing.related_pin.as_str(), timing.timing_type.as_str()), ("Y", "A", "combinational"));
        for (_, rise, what) in SIGMA_TABLES {
            let table = timing.table(rise, what).unwrap();
            assert_eq!(table.index_1, vec![0.01, 0.1, 1.0]);
            assert_eq!(table.values[2][2], 0.010);
        }
    }

    #[test]
    fn missing_or_bad_tables_fail() {
        // the fall delay table taken out
        let start = LIBRARY.find("ocv_sigma_cell_fall").unwrap();
        let end = start + LIBRARY[start..].find("ocv_sigma_rise_transition").unwrap();
        let missing = format!("{}{}", &LIBRARY[..start], &LIBRARY[end..]);
        let timing = first(&missing);
        assert!(timing.table(false, What::Delay).is_err());
        assert!(timing.table(true, What::Delay).is_ok());

        let cases = [
            LIBRARY.replacen("early_and_late", "early", 1),
            LIBRARY.replacen("                    sigma_type : \"early_and_late\";\n", "", 1),
            LIBRARY.replacen("\"0.001, 0.002, 0.003\", \"0.004", "\"0.001, -0.002, 0.003\", \"0.004", 1),
            LIBRARY.replacen("\"0.001, 0.002, 0.003\", \"0.004", "\"0.001, 0.002\", \"0.004", 1),
            LIBRARY.replacen("                    index_2(\"0.001, 0.01, 0.1\");\n", "", 1),
            LIBRARY.replacen("ocv_sigma_cell_rise (\"sigma_3_3\")", "ocv_sigma_cell_rise (\"sigma_none\")", 1),
            LIBRARY.replacen("variable_1 : \"input_net_transition\"", "variable_1 : \"total_output_net_capacitance\"", 1),
        ];
        for (k, case) in cases.iter().enumerate() {
            assert_ne!(case, LIBRARY, "case {k} changed nothing");
            assert!(first(case).table(true, What::Delay).is_err(), "case {k} passed");
        }
        assert!(parse_sigma(LIBRARY, "nokit_buf").is_err());
        assert!(parse_sigma(&LIBRARY.replace("1ns", "1ps"), "nokit_inv").is_err());
        assert!(parse_sigma(&LIBRARY[..LIBRARY.len() / 2], "nokit_inv").is_err());
    }

    #[test]
    fn trial_libraries_read() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/check_trial");
        for cell in ["sky130_fd_sc_hd__lpflow_clkinvkapwr_4", "sky130_fd_sc_hd__lpflow_inputisolatch_1"] {
            let timings = read_sigma(&folder.join(format!("{cell}.lib")), cell).unwrap();
            let arcs: Vec<&TimingSigma> = timings.iter().filter(|t| !t.tables.is_empty()).collect();
            assert!(!arcs.is_empty());
            for timing in arcs {
                for (_, rise, what) in SIGMA_TABLES {
                    timing.table(rise, what).unwrap();
                }
            }
            let spreads = std::fs::read_to_string(folder.join(format!("{cell}.tsv"))).unwrap();
            assert!(parse_spreads(&spreads).unwrap().len() > 100);
        }
        parse_step(&std::fs::read_to_string(folder.join("step.txt")).unwrap()).unwrap();
    }

    fn spreads() -> String {
        let mut text = SPREAD_COLUMNS.join("\t") + "\n";
        for (slew, load, spread) in [(0.1, 0.01, 0.20), (1.0, 0.01, 0.31), (0.1, 0.1, 0.25), (1.0, 0.1, 0.22), (0.01, 0.01, 0.9)] {
            text += &format!("A->Y/combinational\trise\tdelay\t{slew}\t{load}\t50\t10.0\t11.0\t{spread}\t0.3\t0.4\t0.99\n");
        }
        text
    }

    #[test]
    fn largest_corner_spread() {
        let rows = parse_spreads(&spreads()).unwrap();
        let table = first(LIBRARY).table(true, What::Delay).unwrap().clone();
        let worst = corner_spread(&rows, &table, "A->Y/combinational", "rise", What::Delay, 0.4, 0.04).unwrap();
        assert_eq!(worst, 0.31);
        // the largest in another place of the four
        let swapped = parse_spreads(&spreads().replace("0.31", "0.20").replacen("0.20", "0.33", 1)).unwrap();
        assert_eq!(corner_spread(&swapped, &table, "A->Y/combinational", "rise", What::Delay, 0.4, 0.04).unwrap(), 0.33);
        // a corner the file lacks, another edge, or a point on the index
        assert!(corner_spread(&rows, &table, "A->Y/combinational", "rise", What::Delay, 0.05, 0.04).is_err());
        assert!(corner_spread(&rows, &table, "A->Y/combinational", "fall", What::Delay, 0.4, 0.04).is_err());
        assert!(corner_spread(&rows, &table, "A->Y/combinational", "rise", What::Delay, 0.1, 0.04).is_err());
    }

    #[test]
    fn garbled_spreads_and_steps_fail() {
        assert!(parse_spreads("").is_err());
        assert!(parse_spreads(&(SPREAD_COLUMNS.join("\t") + "\n")).is_err());
        assert!(parse_spreads(&spreads().replace("sigma_ps", "sigma")).is_err());
        assert!(parse_spreads(&spreads().replacen("0.99", "high", 1)).is_err());
        assert!(parse_spreads(&spreads().replacen("\t0.99\n", "\n", 1)).is_err());
        assert!(parse_spreads(&spreads().replacen("0.31", "NaN", 1)).is_err());
        assert_eq!(parse_step("worst_ps 0.11\n").unwrap(), 0.11);
        assert!(parse_step("").is_err());
        assert!(parse_step("worst_ps\n").is_err());
        assert!(parse_step("worst_ps 0.1 ps\n").is_err());
        assert!(parse_step("worst_ps 0.1\nworst_ps 0.2\n").is_err());
        assert!(parse_step("worst_ps -0.1\n").is_err());
    }

    const DERATES: &str = r#"library ("nokit_check") {
    ocv_table_template ("aocv_depth_4") {
        variable_1 : path_depth;
        index_1 ("1, 2, 3, 6");
    }
    cell ("nokit_inv") {
        area : 1;
        ocv_derate ("epav_nokit_inv") {
            ocv_derate_factors ("aocv_depth_4") {
                rf_type : rise_and_fall;
                derate_type : early;
                path_type : clock_and_data;
                values ("0.88, 0.91, 0.93, 0.95");
            }
            ocv_derate_factors ("aocv_depth_4") {
                rf_type : rise_and_fall;
                derate_type : late;
                path_type : clock_and_data;
                values ("1.12, 1.09, 1.07, 1.05");
            }
        }
        ocv_derate_group : epav_nokit_inv;
    }
    cell ("nokit_buf") {
        area : 1;
    }
}
"#;

    #[test]
    fn derates_by_depth() {
        let found = parse_derates(DERATES, "nokit_inv").unwrap();
        assert_eq!(found.at(1).unwrap(), (0.88, 1.12));
        assert_eq!(found.at(6).unwrap(), (0.95, 1.05));
        assert!(found.at(4).is_err());
    }

    /// Three depths by three distances, every value its own and no two
    /// cells alike, so a wrong cell or weight shows. Early is 2 less late.
    const DISTANCE_DERATES: &str = r#"library (nokit) {
    ocv_table_template ("aocv_depth_distance_3x3") {
        variable_1 : path_depth;
        variable_2 : path_distance;
        index_1 ("1, 2, 4");
        index_2 ("0, 500, 2000");
    }
    cell ("nokit_inv") {
        area : 1;
        ocv_derate ("epav_nokit_inv") {
            ocv_derate_factors ("aocv_depth_distance_3x3") {
                rf_type : rise_and_fall;
                derate_type : early;
                path_type : clock_and_data;
                values ("0.880, 0.850, 0.790", "0.920, 0.885, 0.810", "0.945, 0.905, 0.820");
            }
            ocv_derate_factors ("aocv_depth_distance_3x3") {
                rf_type : rise_and_fall;
                derate_type : late;
                path_type : clock_and_data;
                values ("1.120, 1.150, 1.210", "1.080, 1.115, 1.190", "1.055, 1.095, 1.180");
            }
        }
        ocv_derate_group : epav_nokit_inv;
    }
}
"#;

    #[test]
    fn interpolation_off_the_grid() {
        let found = parse_derates(DISTANCE_DERATES, "nokit_inv").unwrap();
        // by hand: the late corners around each point and their weights
        let u = (1999.0 - 500.0) / 1500.0;
        for (depth, distance, late) in [
            // off the grid in both axes, the first cells: 1/4 of each corner
            (1.5, 250.0, (1.120 + 1.080 + 1.150 + 1.115) / 4.0),
            // the last interval of both axes
            (3.0, 1250.0, (1.115 + 1.190 + 1.095 + 1.180) / 4.0),
            // the last depth interval, the first distance interval
            (3.0, 250.0, (1.080 + 1.115 + 1.055 + 1.095) / 4.0),
            // the last distance interval, a quarter of the way in depth
            (1.25, 1999.0, 0.75 * (1.150 + u * (1.210 - 1.150)) + 0.25 * (1.115 + u * (1.190 - 1.115))),
            // the far corner, and past the last distance its column held
            (4.0, 2000.0, 1.180),
            (3.0, 4000.0, (1.190 + 1.180) / 2.0),
        ] {
            let (early, found_late) = found.interpolate(depth, distance).unwrap();
            assert!((found_late - late).abs() < 1e-12, "{depth} {distance}: {found_late} against {late}");
            assert!((early - (2.0 - late)).abs() < 1e-12, "{depth} {distance}: {early}");
        }
        // distance 0 is the depth table
        assert_eq!(found.at(2).unwrap(), (0.920, 1.080));
        // outside the depth index, a negative distance, a table by depth alone
        assert!(found.interpolate(0.5, 100.0).is_err());
        assert!(found.interpolate(4.5, 100.0).is_err());
        assert!(found.interpolate(2.0, -1.0).is_err());
        assert!(parse_derates(DERATES, "nokit_inv").unwrap().interpolate(1.0, 100.0).is_err());
    }

    #[test]
    fn garbled_distance_derates_fail() {
        for (from, to) in [
            ("\"1.120, 1.150, 1.210\", ", "\"1.120, 1.150\", "),
            ("variable_2 : path_distance", "variable_2 : path_depth"),
            ("index_2 (\"0, 500, 2000\")", "index_2 (\"0, 2000, 500\")"),
            (", \"1.055, 1.095, 1.180\");", ");"),
        ] {
            let garbled = DISTANCE_DERATES.replacen(from, to, 1);
            assert_ne!(garbled, DISTANCE_DERATES, "{from}");
            assert!(parse_derates(&garbled, "nokit_inv").is_err(), "{from}");
        }
    }

    #[test]
    fn missing_or_garbled_derates_fail() {
        assert!(format!("{:#}", parse_derates(DERATES, "nokit_buf").unwrap_err()).contains("no ocv_derate_group"));
        assert!(parse_derates(DERATES, "nokit_nand").is_err());
        for (from, to) in [
            ("derate_type : late", "derate_type : early"),
            ("variable_1 : path_depth", "variable_1 : input_net_transition"),
            ("\"1.12, 1.09, 1.07, 1.05\"", "\"1.12, 1.09, 1.07\""),
            ("ocv_derate (\"epav_nokit_inv\")", "ocv_derate (\"epav_other\")"),
            ("ocv_table_template (\"aocv_depth_4\")", "ocv_table_template (\"aocv_depth\")"),
        ] {
            let garbled = DERATES.replacen(from, to, 1);
            assert_ne!(garbled, DERATES, "{from}");
            assert!(parse_derates(&garbled, "nokit_inv").is_err(), "{from}");
        }
    }
}
