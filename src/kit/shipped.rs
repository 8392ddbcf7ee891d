// ---------------------------------------------------------------------------
// shipped.rs : reader for the kit's shipped Liberty
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use liberty_parser::liberty::{Attribute, Group};
use liberty_parser::Value;

// ---------------------------------------------------------------------------
// Types
// ---------------------------------------------------------------------------

/// Measurement thresholds as fractions of the swing.
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

/// Normalized driver waveform, values[slew][voltage] in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// One table as written, index_2 empty and a single row for 1-D tables.
#[derive(Clone, Debug, PartialEq)]
pub struct ShippedTable {
    /// variable_1 and variable_2 of its template, empty for a scalar.
    pub variables: Vec<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ShippedTiming {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub tables: BTreeMap<String, ShippedTable>,
    pub violation_delay_degrade_pct: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ShippedPin {
    pub name: String,
    pub direction: String,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub function: Option<String>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ShippedCell {
    pub name: String,
    pub area: f64,
    /// pg_pin name to pg_type.
    pub pg_types: BTreeMap<String, String>,
    pub pins: Vec<ShippedPin>,
    pub timings: Vec<ShippedTiming>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shipped {
    /// Library group as read, without its cells.
    pub header: Group,
    pub name: String,
    pub thresholds: Thresholds,
    pub waveform: DriverWaveform,
    pub voltage_map: BTreeMap<String, f64>,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub time_unit_ns: f64,
    pub cap_unit_pf: f64,
    pub cells: BTreeMap<String, ShippedCell>,
}

/// A lookup template's variables and its index_1 and index_2.
struct Template {
    variables: Vec<String>,
    indices: [Vec<f64>; 2],
}

type Templates = BTreeMap<String, Template>;

/// Timing tables kept from each arc.
const TABLE_KINDS: [&str; 10] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
    "ocv_sigma_cell_rise",
    "ocv_sigma_cell_fall",
    "ocv_sigma_rise_transition",
    "ocv_sigma_fall_transition",
];

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

pub fn read(path: &Path) -> Result<Shipped> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse(text: &str) -> Result<Shipped> {
    let libraries =
        liberty_parser::parse_lib(text).map_err(|error| anyhow!("Liberty syntax: {}", error))?;
    let mut libraries = libraries.0.into_iter();
    let library = libraries
        .next()
        .ok_or_else(|| anyhow!("no library group"))?;
    if libraries.next().is_some() {
        bail!("more than one library group");
    }
    if library.type_ != "library" {
        bail!("top group is {}, not library", library.type_);
    }
    let name = unquote(&library.name);
    library_from_group(library).with_context(|| format!("library {}", name))
}

fn library_from_group(library: Group) -> Result<Shipped> {
    let name = unquote(&library.name);

    // thresholds
    let percent = |attribute: &str| -> Result<f64> { Ok(float(&library, attribute)? / 100.0) };
    let thresholds = Thresholds {
        input_rise: percent("input_threshold_pct_rise")?,
        input_fall: percent("input_threshold_pct_fall")?,
        output_rise: percent("output_threshold_pct_rise")?,
        output_fall: percent("output_threshold_pct_fall")?,
        slew_lower_rise: percent("slew_lower_threshold_pct_rise")?,
        slew_upper_rise: percent("slew_upper_threshold_pct_rise")?,
        slew_lower_fall: percent("slew_lower_threshold_pct_fall")?,
        slew_upper_fall: percent("slew_upper_threshold_pct_fall")?,
        slew_derate: float(&library, "slew_derate_from_library")?,
    };

    // units and nominal corner
    let time_unit_ns = time_unit(&text(&library, "time_unit")?)?;
    let cap_unit_pf = capacitive_unit(&library)?;
    let nom_voltage = float(&library, "nom_voltage")?;
    let nom_temperature = float(&library, "nom_temperature")?;
    let voltage_map = voltage_map(&library)?;

    // driver waveform
    let waveform_group = library
        .iter_subgroups_of_type("normalized_driver_waveform")
        .next()
        .ok_or_else(|| anyhow!("missing normalized_driver_waveform"))?;
    let waveform = driver_waveform(waveform_group).context("normalized_driver_waveform")?;

    // table templates
    let mut templates = BTreeMap::new();
    // sigma tables may name an ocv_table_template
    let kinds = ["lu_table_template", "ocv_table_template"];
    for template in library.subgroups.iter().filter(|g| kinds.contains(&g.type_.as_str())) {
        let index_1 = optional_floats(template, "index_1")?;
        let index_2 = optional_floats(template, "index_2")?;
        let mut variables = Vec::new();
        for attribute in ["variable_1", "variable_2", "variable_3"] {
            if let Some(variable) = optional_text(template, attribute)? {
                variables.push(variable);
            }
        }
        templates.insert(unquote(&template.name), Template { variables, indices: [index_1, index_2] });
    }

    // cells
    let mut header = library;
    let (cell_groups, others): (Vec<Group>, Vec<Group>) = std::mem::take(&mut header.subgroups)
        .into_iter()
        .partition(|group| group.type_ == "cell");
    header.subgroups = others;
    let mut cells = BTreeMap::new();
    for group in &cell_groups {
        let cell = cell_from_group(group, &templates)
            .with_context(|| format!("cell {}", unquote(&group.name)))?;
        cells.insert(cell.name.clone(), cell);
    }

    Ok(Shipped {
        header,
        name,
        thresholds,
        waveform,
        voltage_map,
        nom_voltage,
        nom_temperature,
        time_unit_ns,
        cap_unit_pf,
        cells,
    })
}

fn driver_waveform(group: &Group) -> Result<DriverWaveform> {
    let index_1 = floats(group, "index_1")?;
    let index_2 = floats(group, "index_2")?;
    let values = rows(group)?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("values are not {} by {}", index_1.len(), index_2.len());
    }
    // a ramp needs a start and an end, and slews to interpolate between
    if index_1.len() < 2 || index_2.len() < 2 {
        bail!("a driver waveform needs two slews and two voltages at least");
    }
    Ok(DriverWaveform {
        index_1,
        index_2,
        values,
    })
}

fn cell_from_group(group: &Group, templates: &Templates) -> Result<ShippedCell> {
    let name = unquote(&group.name);
    let area = float(group, "area")?;

    // power pins
    let mut pg_types = BTreeMap::new();
    for pg_pin in group.iter_subgroups_of_type("pg_pin") {
        let pg_name = unquote(&pg_pin.name);
        let pg_type = text(pg_pin, "pg_type").with_context(|| format!("pg_pin {}", pg_name))?;
        pg_types.insert(pg_name, pg_type);
    }

    // signal pins and their arcs
    let mut pins = Vec::new();
    let mut timings = Vec::new();
    for pin_group in group.iter_subgroups_of_type("pin") {
        let pin_name = unquote(&pin_group.name);
        let pin = pin_from_group(pin_group).with_context(|| format!("pin {}", pin_name))?;
        for timing_group in pin_group.iter_subgroups_of_type("timing") {
            let timing = timing_from_group(&pin_name, timing_group, templates)
                .with_context(|| format!("pin {} timing", pin_name))?;
            timings.push(timing);
        }
        pins.push(pin);
    }

    Ok(ShippedCell {
        name,
        area,
        pg_types,
        pins,
        timings,
    })
}

fn pin_from_group(group: &Group) -> Result<ShippedPin> {
    Ok(ShippedPin {
        name: unquote(&group.name),
        direction: text(group, "direction")?,
        capacitance: optional_float(group, "capacitance")?,
        rise_capacitance: optional_float(group, "rise_capacitance")?,
        fall_capacitance: optional_float(group, "fall_capacitance")?,
        function: optional_text(group, "function")?,
        related_power_pin: optional_text(group, "related_power_pin")?,
        related_ground_pin: optional_text(group, "related_ground_pin")?,
    })
}

fn timing_from_group(pin: &str, group: &Group, templates: &Templates) -> Result<ShippedTiming> {
    let related_pin = text(group, "related_pin")?;

    // Liberty's default arc type
    let timing_type = match optional_text(group, "timing_type")? {
        Some(kind) => kind,
        None => "combinational".to_string(),
    };

    let mut tables = BTreeMap::new();
    for kind in TABLE_KINDS {
        let context = || format!("related_pin {} {}", related_pin, kind);
        let groups: Vec<&Group> = group.iter_subgroups_of_type(kind).collect();
        let table_group = match groups.as_slice() {
            [] => continue,
            [table_group] => table_group,
            _ => bail!("{} {} tables", groups.len(), context()),
        };

        // Separate early and late sigma are not read, and Liberty's default is both.
        if kind.starts_with("ocv_sigma_") {
            match optional_text(table_group, "sigma_type").with_context(context)?.as_deref() {
                None | Some("early_and_late") => {}
                Some(other) => bail!("{} sigma_type {} is not early_and_late", context(), other),
            }
        }

        let table = table_from_group(table_group, templates).with_context(context)?;
        tables.insert(kind.to_string(), table);
    }

    Ok(ShippedTiming {
        pin: pin.to_string(),
        related_pin,
        timing_type,
        timing_sense: optional_text(group, "timing_sense")?,
        tables,
        violation_delay_degrade_pct: optional_float(group, "violation_delay_degrade_pct")?,
    })
}

fn table_from_group(group: &Group, templates: &Templates) -> Result<ShippedTable> {
    let template_name = unquote(&group.name);
    let template = templates.get(&template_name);

    // indices from the table, else from its template
    let index = |axis: usize| -> Result<Vec<f64>> {
        let attribute = ["index_1", "index_2"][axis];
        let own = optional_floats(group, attribute)?;
        if !own.is_empty() || template_name == "scalar" {
            return Ok(own);
        }
        match template {
            Some(template) => Ok(template.indices[axis].clone()),
            None => bail!("missing {} and no template {}", attribute, template_name),
        }
    };
    let index_1 = index(0)?;
    let index_2 = index(1)?;
    let variables = match template {
        Some(template) => template.variables.clone(),
        None if template_name == "scalar" => Vec::new(),
        None => bail!("no template {}", template_name),
    };
    if variables.len() != usize::from(!index_1.is_empty()) + usize::from(!index_2.is_empty()) {
        bail!("template {} has {} variables for {} indices", template_name, variables.len(), usize::from(!index_1.is_empty()) + usize::from(!index_2.is_empty()));
    }
    let values = rows(group)?;

    // shape check
    let count: usize = values.iter().map(Vec::len).sum();
    let expected = index_1.len().max(1) * index_2.len().max(1);
    if count != expected {
        bail!(
            "{} values for a {} by {} table",
            count,
            index_1.len(),
            index_2.len()
        );
    }
    if !index_2.is_empty() && values.len() != index_1.len() {
        bail!("{} rows for {} index_1 points", values.len(), index_1.len());
    }

    Ok(ShippedTable {
        variables,
        index_1,
        index_2,
        values,
    })
}

fn voltage_map(library: &Group) -> Result<BTreeMap<String, f64>> {
    let entries = library
        .attributes
        .get("voltage_map")
        .ok_or_else(|| anyhow!("missing voltage_map"))?;
    let mut map = BTreeMap::new();
    for entry in entries {
        let Attribute::Complex(values) = entry else {
            bail!("voltage_map is not a complex attribute");
        };
        let [supply, level] = values.as_slice() else {
            bail!("voltage_map needs a name and a voltage");
        };
        let supply = value_text(supply).ok_or_else(|| anyhow!("voltage_map name is not text"))?;
        let level = value_float(level)
            .ok_or_else(|| anyhow!("voltage_map {} level is not a number", supply))?;
        map.insert(supply, level);
    }
    Ok(map)
}

fn time_unit(unit: &str) -> Result<f64> {
    let split = unit
        .find(|c: char| c.is_ascii_alphabetic())
        .ok_or_else(|| anyhow!("time_unit {} has no unit", unit))?;
    let (count, suffix) = unit.split_at(split);
    let count: f64 = count
        .trim()
        .parse()
        .with_context(|| format!("time_unit {}", unit))?;
    let scale = match suffix.to_ascii_lowercase().as_str() {
        "ps" => 1e-3,
        "ns" => 1.0,
        "us" => 1e3,
        _ => bail!("time_unit {} is not ps, ns or us", unit),
    };
    Ok(count * scale)
}

fn capacitive_unit(library: &Group) -> Result<f64> {
    let values = library
        .complex_attribute("capacitive_load_unit")
        .ok_or_else(|| anyhow!("missing capacitive_load_unit"))?;
    let [count, suffix] = values.as_slice() else {
        bail!("capacitive_load_unit needs a count and a unit");
    };
    let count = value_float(count).ok_or_else(|| anyhow!("capacitive_load_unit count"))?;
    let suffix = value_text(suffix).ok_or_else(|| anyhow!("capacitive_load_unit unit"))?;
    let scale = match suffix.to_ascii_lowercase().as_str() {
        "ff" => 1e-3,
        "pf" => 1.0,
        _ => bail!("capacitive_load_unit {} is not ff or pf", suffix),
    };
    Ok(count * scale)
}

// ---------------------------------------------------------------------------
// Queries
// ---------------------------------------------------------------------------

impl Shipped {
    pub fn cell(&self, name: &str) -> Result<&ShippedCell> {
        self.cells
            .get(name)
            .ok_or_else(|| anyhow!("cell {} not in library {}", name, self.name))
    }

    /// First pg_type given to this pg_pin name, cells in name order.
    pub fn pg_type(&self, pg_pin: &str) -> Result<String> {
        self.cells
            .values()
            .find_map(|cell| cell.pg_types.get(pg_pin))
            .cloned()
            .ok_or_else(|| anyhow!("no pg_pin {} in library {}", pg_pin, self.name))
    }
}

impl ShippedCell {
    /// Index grid of the arc's cell_rise table, else its cell_fall.
    pub fn grid(&self, pin: &str, related_pin: &str) -> Result<(Vec<f64>, Vec<f64>)> {
        self.timings
            .iter()
            .filter(|timing| {
                timing.pin == pin
                    && timing
                        .related_pin
                        .split_whitespace()
                        .any(|name| name == related_pin)
            })
            .find_map(|timing| {
                timing
                    .tables
                    .get("cell_rise")
                    .or_else(|| timing.tables.get("cell_fall"))
            })
            .map(|table| (table.index_1.clone(), table.index_2.clone()))
            .ok_or_else(|| {
                anyhow!(
                    "cell {} has no delay table from {} to {}",
                    self.name,
                    related_pin,
                    pin
                )
            })
    }
}

impl DriverWaveform {
    /// Ramp points (time ns, normalized voltage) for one input transition.
    pub fn points(&self, slew: f64) -> Vec<(f64, f64)> {
        self.index_2
            .iter()
            .enumerate()
            .map(|(k, &voltage)| {
                let column: Vec<f64> = self.values.iter().map(|row| row[k]).collect();
                (interpolate(&self.index_1, &column, slew), voltage)
            })
            .collect()
    }
}

/// Piecewise linear, end intervals extended beyond the grid.
fn interpolate(grid: &[f64], values: &[f64], x: f64) -> f64 {
    if grid.len() < 2 {
        return values[0];
    }
    let interior = &grid[1..grid.len() - 1];
    let upper = 1 + interior.iter().take_while(|&&point| point <= x).count();
    let lower = upper - 1;
    let fraction = (x - grid[lower]) / (grid[upper] - grid[lower]);
    values[lower] + fraction * (values[upper] - values[lower])
}

// ---------------------------------------------------------------------------
// Attribute access
// ---------------------------------------------------------------------------

/// Name without its quotes.
pub fn unquote(name: &str) -> String {
    name.trim().trim_matches('"').to_string()
}

// The parser reads a quoted number such as function "1" as a number list.
fn value_float(value: &Value) -> Option<f64> {
    match value {
        Value::Float(number) => Some(*number),
        Value::FloatGroup(numbers) if numbers.len() == 1 => Some(numbers[0]),
        Value::String(text) | Value::Expression(text) => text.trim().parse().ok(),
        _ => None,
    }
}

fn value_text(value: &Value) -> Option<String> {
    match value {
        Value::String(text) | Value::Expression(text) => Some(text.clone()),
        Value::FloatGroup(numbers) if numbers.len() == 1 => Some(numbers[0].to_string()),
        Value::Bool(flag) => Some(flag.to_string()),
        _ => None,
    }
}

fn float(group: &Group, attribute: &str) -> Result<f64> {
    optional_float(group, attribute)?.ok_or_else(|| anyhow!("missing {}", attribute))
}

fn optional_float(group: &Group, attribute: &str) -> Result<Option<f64>> {
    match group.simple_attribute(attribute) {
        None => Ok(None),
        Some(value) => value_float(value)
            .map(Some)
            .ok_or_else(|| anyhow!("{} is not a number", attribute)),
    }
}

fn text(group: &Group, attribute: &str) -> Result<String> {
    optional_text(group, attribute)?.ok_or_else(|| anyhow!("missing {}", attribute))
}

fn optional_text(group: &Group, attribute: &str) -> Result<Option<String>> {
    match group.simple_attribute(attribute) {
        None => Ok(None),
        Some(value) => value_text(value)
            .map(Some)
            .ok_or_else(|| anyhow!("{} is not text", attribute)),
    }
}

fn floats(group: &Group, attribute: &str) -> Result<Vec<f64>> {
    let values = optional_floats(group, attribute)?;
    if values.is_empty() {
        bail!("missing {}", attribute);
    }
    Ok(values)
}

/// Quoted number list, empty when absent.
fn optional_floats(group: &Group, attribute: &str) -> Result<Vec<f64>> {
    match group.complex_attribute(attribute) {
        None => Ok(Vec::new()),
        Some(values) => match values.as_slice() {
            [Value::FloatGroup(numbers)] => Ok(numbers.clone()),
            _ => bail!("{} is not one quoted number list", attribute),
        },
    }
}

fn rows(group: &Group) -> Result<Vec<Vec<f64>>> {
    let values = group
        .complex_attribute("values")
        .ok_or_else(|| anyhow!("missing values"))?;
    values
        .iter()
        .map(|value| match value {
            Value::FloatGroup(numbers) => Ok(numbers.clone()),
            _ => bail!("values row is not a quoted number list"),
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = include_str!("../../tests/cases/liberty_small.lib");

    fn close(left: f64, right: f64) -> bool {
        (left - right).abs() <= 1e-12 * left.abs().max(right.abs()).max(1.0)
    }

    /// The small library with one line taken out.
    fn without(line: &str) -> String {
        assert!(SMALL.contains(line), "fixture has no {:?}", line);
        SMALL.replacen(line, "", 1)
    }

    #[test]
    fn library_conventions() {
        let shipped = parse(SMALL).unwrap();
        assert_eq!(shipped.name, "nokit_small");
        let thresholds = &shipped.thresholds;
        assert!(close(thresholds.input_rise, 0.55));
        assert!(close(thresholds.input_fall, 0.45));
        assert!(close(thresholds.output_rise, 0.60));
        assert!(close(thresholds.output_fall, 0.40));
        assert!(close(thresholds.slew_lower_rise, 0.10));
        assert!(close(thresholds.slew_upper_rise, 0.90));
        assert!(close(thresholds.slew_lower_fall, 0.15));
        assert!(close(thresholds.slew_upper_fall, 0.85));
        assert!(close(thresholds.slew_derate, 0.75));
        assert!(close(shipped.time_unit_ns, 1.0));
        assert!(close(shipped.cap_unit_pf, 1.0));
        assert!(close(shipped.nom_voltage, 1.5));
        assert!(close(shipped.nom_temperature, 30.0));
        assert_eq!(shipped.voltage_map.len(), 3);
        assert!(close(shipped.voltage_map["PWRK"], 1.5));
        assert!(close(shipped.voltage_map["GND"], 0.0));
        assert_eq!(shipped.waveform.index_1, vec![0.02, 0.1, 0.4]);
        assert_eq!(shipped.waveform.values[2], vec![0.0, 0.35, 0.7]);
    }

    #[test]
    fn header_keeps_everything_but_cells() {
        let shipped = parse(SMALL).unwrap();
        assert_eq!(shipped.header.iter_cells().count(), 0);
        assert_eq!(
            shipped
                .header
                .iter_subgroups_of_type("normalized_driver_waveform")
                .count(),
            1
        );
        assert_eq!(
            shipped
                .header
                .iter_subgroups_of_type("lu_table_template")
                .count(),
            3
        );
        assert!(shipped.header.complex_attribute("define").is_some());
        assert_eq!(shipped.cells.len(), 2);
    }

    #[test]
    fn cells_pins_and_arcs() {
        let shipped = parse(SMALL).unwrap();
        let inverter = shipped.cell("nokit_inv").unwrap();
        assert!(close(inverter.area, 1.25));
        assert_eq!(inverter.pg_types["PWR"], "primary_power");
        assert_eq!(inverter.pins.len(), 2);
        let input = &inverter.pins[0];
        assert_eq!(
            (input.name.as_str(), input.direction.as_str()),
            ("IN", "input")
        );
        assert_eq!(input.rise_capacitance, Some(0.0021));
        assert_eq!(input.fall_capacitance, Some(0.0019));
        assert_eq!(input.related_power_pin.as_deref(), Some("PWR"));
        assert_eq!(inverter.pins[1].function.as_deref(), Some("(!IN)"));

        // arc without timing_type
        let timing = &inverter.timings[0];
        assert_eq!(
            (timing.pin.as_str(), timing.related_pin.as_str()),
            ("OUT", "IN")
        );
        assert_eq!(timing.timing_type, "combinational");
        assert_eq!(timing.timing_sense.as_deref(), Some("negative_unate"));
        assert_eq!(timing.tables["cell_rise"].values[1][2], 0.166);

        // indices from the template
        let fall = &timing.tables["cell_fall"];
        assert_eq!(fall.index_1, vec![1.0, 2.0]);
        assert_eq!(fall.index_2, vec![1.0, 2.0, 3.0]);
        assert_eq!(fall.values[0][0], 0.012);
        assert_eq!(fall.variables, ["input_net_transition", "total_output_net_capacitance"]);

        // constraint arc, 1-D
        let keeper = shipped.cell("nokit_keeper").unwrap();
        let hold = &keeper.timings[0];
        assert_eq!(hold.timing_type, "hold_rising");
        assert_eq!(hold.timing_sense, None);
        assert_eq!(hold.violation_delay_degrade_pct, Some(10.0));
        let constraint = &hold.tables["rise_constraint"];
        assert_eq!(constraint.index_1, vec![0.02, 0.2, 0.9]);
        assert_eq!(constraint.variables, ["related_pin_transition"]);
        assert!(constraint.index_2.is_empty());
        assert_eq!(constraint.values, vec![vec![-0.01, -0.02, -0.03]]);
    }

    #[test]
    fn queries() {
        let shipped = parse(SMALL).unwrap();
        assert_eq!(shipped.pg_type("PWRK").unwrap(), "backup_power");
        assert_eq!(shipped.pg_type("GND").unwrap(), "primary_ground");
        assert!(shipped.pg_type("VDDX").is_err());
        assert!(shipped.cell("nokit_nand").is_err());
        let inverter = shipped.cell("nokit_inv").unwrap();
        let (index_1, index_2) = inverter.grid("OUT", "IN").unwrap();
        assert_eq!(index_1, vec![0.01, 0.3]);
        assert_eq!(index_2, vec![0.001, 0.01, 0.1]);
        assert!(inverter.grid("IN", "OUT").is_err());
    }

    #[test]
    fn missing_attributes_fail() {
        let cases = [
            ("area : 1.25;", "area"),
            (
                "slew_derate_from_library : 0.75;",
                "slew_derate_from_library",
            ),
            (
                "input_threshold_pct_rise : 55.0;",
                "input_threshold_pct_rise",
            ),
            ("time_unit : \"1ns\";", "time_unit"),
            ("related_pin : \"IN\";", "related_pin"),
            ("pg_type : \"backup_power\";", "pg_type"),
        ];
        for (line, attribute) in cases {
            let error = parse(&without(line)).expect_err(attribute);
            let message = format!("{:#}", error);
            assert!(
                message.contains(&format!("missing {}", attribute)),
                "{}",
                message
            );
        }

        // table with neither indices nor template
        let orphan = SMALL.replace("cell_fall (\"grid_2_3\")", "cell_fall (\"grid_9_9\")");
        assert!(parse(&orphan).is_err());
        assert!(parse("library (\"x\") { ").is_err());

        // a driver waveform of one slew has nothing to interpolate
        let single = SMALL
            .replace("index_1(\"0.02, 0.1, 0.4\");", "index_1(\"0.02\");")
            .replace("values(\"0.0, 0.02, 0.05\", \\\n            \"0.0, 0.08, 0.2\", \\\n            \"0.0, 0.35, 0.7\");", "values(\"0.0, 0.02, 0.05\");");
        assert_ne!(single, SMALL);
        let message = format!("{:#}", parse(&single).expect_err("single slew"));
        assert!(message.contains("two slews"), "{message}");
    }

    #[test]
    fn units() {
        assert!(close(time_unit("1ns").unwrap(), 1.0));
        assert!(close(time_unit("10ps").unwrap(), 0.01));
        assert!(close(time_unit("1us").unwrap(), 1000.0));
        assert!(time_unit("1s").is_err());
        let shipped = parse(&SMALL.replace("(1.0, \"pf\")", "(1, \"ff\")")).unwrap();
        assert!(close(shipped.cap_unit_pf, 0.001));
    }

    #[test]
    fn waveform_points() {
        let waveform = parse(SMALL).unwrap().waveform;

        // on the grid
        let points = waveform.points(0.1);
        assert_eq!(points.len(), 3);
        assert!(close(points[1].0, 0.08) && close(points[2].0, 0.2));
        assert_eq!(
            points.iter().map(|point| point.1).collect::<Vec<_>>(),
            vec![0.0, 0.5, 1.0]
        );

        // below the grid, first interval extended
        let points = waveform.points(0.01);
        assert!(close(points[1].0, 0.02 - 0.01 * 0.06 / 0.08));
        assert!(close(points[2].0, 0.05 - 0.01 * 0.15 / 0.08));

        // last interval
        let points = waveform.points(0.3);
        assert!(close(points[1].0, 0.08 + 0.2 * 0.27 / 0.3));
        assert!(close(points[2].0, 0.2 + 0.2 * 0.5 / 0.3));

        // above the grid, last interval extended
        let points = waveform.points(1.0);
        assert!(close(points[1].0, 0.35 + 0.6 * 0.27 / 0.3));
        assert!(close(points[2].0, 0.7 + 0.6 * 0.5 / 0.3));
        assert!(close(points[0].0, 0.0));
    }

    #[test]
    fn kit_library() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so the shipped tt Liberty cannot be read");
        let path = Path::new(&root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let shipped = read(&path).unwrap();
        let thresholds = &shipped.thresholds;
        assert!(close(thresholds.input_rise, 0.5) && close(thresholds.output_fall, 0.5));
        assert!(close(thresholds.slew_lower_rise, 0.2) && close(thresholds.slew_upper_fall, 0.8));
        assert!(close(thresholds.slew_derate, 1.0));
        assert!(close(shipped.time_unit_ns, 1.0) && close(shipped.cap_unit_pf, 1.0));
        let cell = shipped
            .cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_4")
            .unwrap();
        let (index_1, index_2) = cell.grid("Y", "A").unwrap();
        assert_eq!((index_1.len(), index_2.len()), (7, 7));
        assert_eq!(shipped.pg_type("KAPWR").unwrap(), "backup_power");
        assert_eq!(shipped.waveform.index_2.len(), 3);
    }
}
