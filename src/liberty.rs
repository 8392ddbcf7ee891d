// ---------------------------------------------------------------------------
// liberty.rs : Liberty writer for characterised cells
// ---------------------------------------------------------------------------

use std::collections::{BTreeSet, HashSet};

use anyhow::{bail, Context, Result};
use liberty_parser::ast::{GroupItem, Value};

use crate::cell::{Cell, Direction};
use crate::char::constraint::ConstraintTables;
use crate::char::{ArcTables, CellResult, SigmaTables, Table};
use crate::kit::shipped::{unquote, Shipped, ShippedTable};

// ---------------------------------------------------------------------------
// Library
// ---------------------------------------------------------------------------

/// Full library text: the shipped header, new delay templates, then the cells.
pub fn write_library(
    shipped: &Shipped,
    library_name: &str,
    cells: &[CellResult],
) -> Result<String> {
    // table shapes in use
    let mut sizes = BTreeSet::new();
    for result in cells {
        for group in &result.constraints {
            if constraint_tables(group).is_empty() {
                bail!("cell {} {} of {} has no table", result.cell.name, group.kind.timing_type(), group.pin);
            }
            for (kind, table) in constraint_tables(group) {
                check_constraint(group, table).with_context(|| {
                    format!("cell {} {} of {} {}", result.cell.name, group.kind.timing_type(), group.pin, kind)
                })?;
                sizes.insert(Shape::of_constraint(table));
            }
        }
        for arc in &result.arcs {
            let label = |kind: &str| {
                format!("cell {} {} to {} {}", result.cell.name, arc.arc.input, arc.arc.output, kind)
            };
            for (kind, table) in tables(arc) {
                check_table(table).with_context(|| label(kind))?;
                sizes.insert(Shape::Delay(table.index_1.len(), table.index_2.len()));
            }
            for (kind, table) in arc.sigma.iter().flat_map(sigma_tables) {
                check_sigma(table).with_context(|| label(kind))?;
                sizes.insert(Shape::Delay(table.index_1.len(), table.index_2.len()));
            }
        }
    }

    let mut items = header_items(shipped, &sizes);
    for result in cells {
        let cell =
            cell_item(shipped, result).with_context(|| format!("cell {}", result.cell.name))?;
        items.push(cell);
    }

    let library = GroupItem::Group("library".to_string(), quote(library_name), items);
    let mut text = String::new();
    render(&library, 0, &mut text);
    Ok(text)
}

/// Shipped header with its lookup templates swapped for ours.
fn header_items(shipped: &Shipped, sizes: &BTreeSet<Shape>) -> Vec<GroupItem> {
    let (_, _, items) = shipped.header.clone().into_group_item().group();
    let (attributes, groups): (Vec<GroupItem>, Vec<GroupItem>) = items
        .into_iter()
        .partition(|item| !matches!(item, GroupItem::Group(..)));

    // templates still named by a kept group
    let is_template = |kind: &str| kind == "lu_table_template" || kind == "power_lut_template";
    let referenced: HashSet<String> = groups
        .iter()
        .filter_map(|item| match item {
            GroupItem::Group(kind, name, _) if !is_template(kind) => Some(unquote(name)),
            _ => None,
        })
        .collect();

    // groups, new templates where the old ones stood
    let mut new_templates: Vec<GroupItem> = sizes.iter().map(|&shape| template(shape)).collect();
    let mut kept_groups = Vec::new();
    for item in groups {
        if let GroupItem::Group(kind, name, _) = &item {
            if is_template(kind) {
                kept_groups.append(&mut new_templates);
                if !referenced.contains(&unquote(name)) {
                    continue;
                }
            }
        }
        kept_groups.push(item);
    }
    kept_groups.splice(0..0, new_templates);

    // An attribute naming a group (default_wire_load, default_operating_conditions)
    // goes after the groups, because readers resolve it when they meet it.
    let group_names: HashSet<String> = kept_groups
        .iter()
        .filter_map(|item| match item {
            GroupItem::Group(_, name, _) => Some(unquote(name)),
            _ => None,
        })
        .collect();
    let names_group = |item: &GroupItem| match item {
        GroupItem::SimpleAttr(_, Value::String(text) | Value::Expression(text)) => {
            group_names.contains(text)
        }
        _ => false,
    };
    let (late, early): (Vec<GroupItem>, Vec<GroupItem>) =
        attributes.into_iter().partition(|item| names_group(item));

    let mut header = early;
    if !header.iter().any(|item| matches!(item, GroupItem::SimpleAttr(name, _) if name == "distance_unit")) {
        header.push(text("distance_unit", DISTANCE_UNIT));
    }
    header.extend(kept_groups);
    header.extend(late);
    header
}

/// Shape of a lookup table, which names its template.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Shape {
    Delay(usize, usize),
    Constraint(usize, usize),
    Pulse(usize),
}

impl Shape {
    fn of_constraint(table: &Table) -> Shape {
        if table.index_2.is_empty() {
            Shape::Pulse(table.index_1.len())
        } else {
            Shape::Constraint(table.index_1.len(), table.index_2.len())
        }
    }

    fn name(self) -> String {
        match self {
            Shape::Delay(rows, columns) => format!("del_1_{rows}_{columns}"),
            Shape::Constraint(rows, columns) => format!("vio_{rows}_{columns}"),
            Shape::Pulse(rows) => format!("constraint_{rows}"),
        }
    }
}

/// A template with placeholder indices.
fn template(shape: Shape) -> GroupItem {
    let placeholder =
        |count: usize| Value::FloatGroup((1..=count).map(|point| point as f64).collect());
    let index = |name: &str, count: usize| {
        GroupItem::ComplexAttr(name.to_string(), vec![placeholder(count)])
    };
    let items = match shape {
        Shape::Delay(rows, columns) => vec![
            text("variable_1", "input_net_transition"),
            text("variable_2", "total_output_net_capacitance"),
            index("index_1", rows),
            index("index_2", columns),
        ],
        Shape::Constraint(rows, columns) => vec![
            text("variable_1", "related_pin_transition"),
            text("variable_2", "constrained_pin_transition"),
            index("index_1", rows),
            index("index_2", columns),
        ],
        Shape::Pulse(rows) => vec![
            text("variable_1", "related_pin_transition"),
            index("index_1", rows),
        ],
    };
    GroupItem::Group("lu_table_template".to_string(), quote(&shape.name()), items)
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

fn cell_item(shipped: &Shipped, result: &CellResult) -> Result<GroupItem> {
    let cell = &result.cell;
    check_number("area", cell.area)?;
    let mut items = vec![GroupItem::SimpleAttr(
        "area".to_string(),
        Value::Float(cell.area),
    )];

    // power pins
    for pg_pin in &cell.pg_pins {
        if !shipped.voltage_map.contains_key(&pg_pin.voltage_name) {
            bail!(
                "pg_pin {} voltage_name {} is not in the voltage_map",
                pg_pin.name,
                pg_pin.voltage_name
            );
        }
        items.push(GroupItem::Group(
            "pg_pin".to_string(),
            quote(&pg_pin.name),
            vec![
                text("pg_type", &pg_pin.pg_type),
                text("voltage_name", &pg_pin.voltage_name),
            ],
        ));
    }

    // arcs must join known pins
    for arc in &result.arcs {
        if !has_pin(cell, &arc.arc.input, Direction::Input) {
            bail!("arc input {} is not an input pin", arc.arc.input);
        }
        if !has_pin(cell, &arc.arc.output, Direction::Output) {
            bail!("arc output {} is not an output pin", arc.arc.output);
        }
    }

    // storage element
    if let Some(latch) = &cell.latch {
        for pin in [&latch.data, &latch.enable] {
            if !has_pin(cell, pin, Direction::Input) {
                bail!("latch pin {} is not an input pin", pin);
            }
        }
        items.push(GroupItem::Group(
            "latch".to_string(),
            format!("{}, {}", quote("IQ"), quote("IQ_N")),
            vec![text("data_in", &latch.data), text("enable", &latch.enable)],
        ));
    }

    // signal pins
    for pin in &cell.pins {
        let pg_names: Vec<&str> = cell
            .pg_pins
            .iter()
            .map(|pg_pin| pg_pin.name.as_str())
            .collect();
        for related in [&pin.related_power_pin, &pin.related_ground_pin] {
            if !pg_names.contains(&related.as_str()) {
                bail!(
                    "pin {} is related to {}, which is not a pg_pin",
                    pin.name,
                    related
                );
            }
        }
        let mut pin_items = Vec::new();
        match pin.direction {
            Direction::Input => {
                let cap = result
                    .caps
                    .get(&pin.name)
                    .with_context(|| format!("no capacitance for input {}", pin.name))?;
                check_number("rise capacitance", cap.rise)?;
                check_number("fall capacitance", cap.fall)?;
                pin_items.push(text("direction", "input"));
                pin_items.push(number("capacitance", (cap.rise + cap.fall) / 2.0));
                pin_items.push(number("rise_capacitance", cap.rise));
                pin_items.push(number("fall_capacitance", cap.fall));
                if cell
                    .latch
                    .as_ref()
                    .is_some_and(|latch| latch.enable == pin.name)
                {
                    pin_items.push(text("clock", "true"));
                }
                pin_items.push(text("related_power_pin", &pin.related_power_pin));
                pin_items.push(text("related_ground_pin", &pin.related_ground_pin));
                for group in result.constraints.iter().filter(|group| group.pin == pin.name) {
                    pin_items.push(constraint_item(group));
                }
            }
            Direction::Output => {
                let function = cell
                    .functions
                    .get(&pin.name)
                    .with_context(|| format!("no function for output {}", pin.name))?;
                let arcs: Vec<&ArcTables> = result
                    .arcs
                    .iter()
                    .filter(|arc| arc.arc.output == pin.name)
                    .collect();
                let max_capacitance = arcs
                    .iter()
                    .flat_map(|arc| tables(arc))
                    .flat_map(|(_, table)| table.index_2.iter().copied())
                    .reduce(f64::max)
                    .with_context(|| format!("no arcs to output {}", pin.name))?;
                pin_items.push(text("direction", "output"));
                pin_items.push(text("function", function));
                pin_items.push(text("related_power_pin", &pin.related_power_pin));
                pin_items.push(text("related_ground_pin", &pin.related_ground_pin));
                pin_items.push(number("max_capacitance", max_capacitance));
                pin_items.extend(arcs.into_iter().map(timing_item));
            }
        }
        items.push(GroupItem::Group(
            "pin".to_string(),
            quote(&pin.name),
            pin_items,
        ));
    }

    Ok(GroupItem::Group(
        "cell".to_string(),
        quote(&cell.name),
        items,
    ))
}

fn has_pin(cell: &Cell, name: &str, direction: Direction) -> bool {
    cell.pins
        .iter()
        .any(|pin| pin.name == name && pin.direction == direction)
}

fn timing_item(arc: &ArcTables) -> GroupItem {
    let mut items = vec![
        text("related_pin", &arc.arc.input),
        text("timing_type", arc.arc.timing_type.liberty()),
        text("timing_sense", arc.arc.sense.liberty()),
    ];
    for (kind, table) in tables(arc) {
        items.push(delay_item(kind, Vec::new(), table));
    }
    for (kind, table) in arc.sigma.iter().flat_map(sigma_tables) {
        items.push(delay_item(kind, vec![text("sigma_type", SIGMA_TYPE)], table));
    }
    GroupItem::Group("timing".to_string(), String::new(), items)
}

/// A slew by load table after its leading attributes.
fn delay_item(kind: &str, mut items: Vec<GroupItem>, table: &Table) -> GroupItem {
    items.extend([
        GroupItem::ComplexAttr(
            "index_1".to_string(),
            vec![Value::FloatGroup(table.index_1.clone())],
        ),
        GroupItem::ComplexAttr(
            "index_2".to_string(),
            vec![Value::FloatGroup(table.index_2.clone())],
        ),
        GroupItem::ComplexAttr(
            "values".to_string(),
            table
                .values
                .iter()
                .cloned()
                .map(Value::FloatGroup)
                .collect(),
        ),
    ]);
    GroupItem::Group(
        kind.to_string(),
        quote(&Shape::Delay(table.index_1.len(), table.index_2.len()).name()),
        items,
    )
}

/// A setup, hold or pulse width group: rise_constraint for the constrained
/// pin's rising edge (a high pulse for pulse width), fall_constraint for its fall.
fn constraint_item(group: &ConstraintTables) -> GroupItem {
    let mut items = vec![
        text("related_pin", &group.related_pin),
        text("timing_type", group.kind.timing_type()),
        number("violation_delay_degrade_pct", group.degrade_pct),
    ];
    for (kind, table) in constraint_tables(group) {
        let mut indices = vec![GroupItem::ComplexAttr(
            "index_1".to_string(),
            vec![Value::FloatGroup(table.index_1.clone())],
        )];
        if !table.index_2.is_empty() {
            indices.push(GroupItem::ComplexAttr(
                "index_2".to_string(),
                vec![Value::FloatGroup(table.index_2.clone())],
            ));
        }
        indices.push(GroupItem::ComplexAttr(
            "values".to_string(),
            table.values.iter().cloned().map(Value::FloatGroup).collect(),
        ));
        items.push(GroupItem::Group(
            kind.to_string(),
            quote(&Shape::of_constraint(table).name()),
            indices,
        ));
    }
    GroupItem::Group("timing".to_string(), String::new(), items)
}

fn constraint_tables(group: &ConstraintTables) -> Vec<(&'static str, &Table)> {
    let mut tables = Vec::new();
    if let Some(table) = &group.rise {
        tables.push(("rise_constraint", table));
    }
    if let Some(table) = &group.fall {
        tables.push(("fall_constraint", table));
    }
    tables
}

fn tables(arc: &ArcTables) -> [(&'static str, &Table); 4] {
    [
        ("cell_rise", &arc.cell_rise),
        ("cell_fall", &arc.cell_fall),
        ("rise_transition", &arc.rise_transition),
        ("fall_transition", &arc.fall_transition),
    ]
}

/// One sigma serves both early and late paths.
const SIGMA_TYPE: &str = "early_and_late";

fn sigma_tables(sigma: &SigmaTables) -> [(&'static str, &Table); 4] {
    [
        ("ocv_sigma_cell_rise", &sigma.cell_rise),
        ("ocv_sigma_cell_fall", &sigma.cell_fall),
        ("ocv_sigma_rise_transition", &sigma.rise_transition),
        ("ocv_sigma_fall_transition", &sigma.fall_transition),
    ]
}

// ---------------------------------------------------------------------------
// Reading back
// ---------------------------------------------------------------------------

/// The four sigma tables of one arc of a written library.
pub fn read_sigma(library: &Shipped, cell: &str, input: &str, output: &str) -> Result<SigmaTables> {
    let found = library.cell(cell)?;
    let timings: Vec<_> = found
        .timings
        .iter()
        .filter(|timing| timing.pin == output && timing.related_pin == input)
        .filter(|timing| timing.tables.keys().any(|kind| kind.starts_with("ocv_sigma_")))
        .collect();
    let [timing] = timings.as_slice() else {
        bail!("cell {cell} has {} timing groups with sigma from {input} to {output}", timings.len());
    };
    let table = |kind: &str| -> Result<Table> {
        let shipped = timing
            .tables
            .get(kind)
            .with_context(|| format!("cell {cell} {input} to {output} has no {kind}"))?;
        slew_by_load(shipped).with_context(|| format!("cell {cell} {input} to {output} {kind}"))
    };
    Ok(SigmaTables {
        cell_rise: table("ocv_sigma_cell_rise")?,
        cell_fall: table("ocv_sigma_cell_fall")?,
        rise_transition: table("ocv_sigma_rise_transition")?,
        fall_transition: table("ocv_sigma_fall_transition")?,
    })
}

/// A table indexed by input transition, then output load.
fn slew_by_load(table: &ShippedTable) -> Result<Table> {
    if table.variables != ["input_net_transition", "total_output_net_capacitance"] {
        bail!("indexed by {:?}, not input transition and load", table.variables);
    }
    let table = Table {
        index_1: table.index_1.clone(),
        index_2: table.index_2.clone(),
        values: table.values.clone(),
    };
    check_sigma(&table)?;
    Ok(table)
}

// ---------------------------------------------------------------------------
// Depth derates
// ---------------------------------------------------------------------------

/// Early and late derates of one cell by path depth, and by path distance
/// where `distances` is not empty. Values are one row a depth, one column a
/// distance (a single column for a table by depth alone).
#[derive(Clone, Debug, PartialEq)]
pub struct CellDerates {
    pub depths: Vec<f64>,
    pub distances: Vec<f64>,
    pub early: Vec<Vec<f64>>,
    pub late: Vec<Vec<f64>>,
}

impl CellDerates {
    /// Columns a row holds.
    pub fn columns(&self) -> usize {
        self.distances.len().max(1)
    }

    /// The derates at the first distance, by depth.
    pub fn at_first_distance(&self) -> (Vec<f64>, Vec<f64>) {
        (self.early.iter().map(|row| row[0]).collect(), self.late.iter().map(|row| row[0]).collect())
    }
}

pub fn derate_template(depths: usize, distances: usize) -> String {
    if distances == 0 {
        format!("aocv_depth_{depths}")
    } else {
        format!("aocv_depth_distance_{depths}x{distances}")
    }
}

pub fn derate_group(cell: &str) -> String {
    format!("epav_{}", cell.trim_start_matches("sky130_fd_sc_hd__"))
}

/// The distance unit of every written header, which the derates' distance index uses.
pub const DISTANCE_UNIT: &str = "1um";

/// A late derate below 1, an early one above 1, or one that is not finite
/// can only come from a fault, so it fails the write.
fn check_derates(derates: &CellDerates) -> Result<()> {
    let count = derates.depths.len();
    if count == 0 || derates.early.len() != count || derates.late.len() != count {
        bail!("{} depths, {} early and {} late rows", count, derates.early.len(), derates.late.len());
    }
    if derates.depths.iter().any(|&d| !(d >= 1.0)) || derates.depths.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("depths {:?} are not increasing from 1", derates.depths);
    }
    if derates.distances.iter().any(|&d| !(d >= 0.0)) || derates.distances.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("distances {:?} are not increasing from 0", derates.distances);
    }
    let columns = derates.columns();
    for (k, &depth) in derates.depths.iter().enumerate() {
        if derates.early[k].len() != columns || derates.late[k].len() != columns {
            bail!("depth {depth} has {} early and {} late values for {columns} distances", derates.early[k].len(), derates.late[k].len());
        }
        for j in 0..columns {
            let (early, late) = (derates.early[k][j], derates.late[k][j]);
            let place = match derates.distances.get(j) {
                Some(distance) => format!("depth {depth} distance {distance}"),
                None => format!("depth {depth}"),
            };
            check_number(&format!("early derate at {place}"), early)?;
            check_number(&format!("late derate at {place}"), late)?;
            if late < 1.0 {
                bail!("late derate {late} at {place} is below 1");
            }
            if early > 1.0 {
                bail!("early derate {early} at {place} is above 1");
            }
        }
    }
    Ok(())
}

fn derate_factors(template: &str, derate_type: &str, values: &[Vec<f64>], by_distance: bool) -> GroupItem {
    let values = if by_distance {
        values.iter().cloned().map(Value::FloatGroup).collect()
    } else {
        vec![Value::FloatGroup(values.iter().map(|row| row[0]).collect())]
    };
    GroupItem::Group(
        "ocv_derate_factors".to_string(),
        quote(template),
        vec![
            text("rf_type", "rise_and_fall"),
            text("derate_type", derate_type),
            text("path_type", "clock_and_data"),
            GroupItem::ComplexAttr("values".to_string(), values),
        ],
    )
}

fn is_derate_item(item: &GroupItem) -> bool {
    matches!(item, GroupItem::Group(kind, _, _) if kind == "ocv_derate")
        || matches!(item, GroupItem::SimpleAttr(name, _) if name == "ocv_derate_group")
}

/// The items of one cell of a written library, which must hold exactly one library.
fn with_cell<T>(text: &str, cell: &str, edit: impl FnOnce(&mut Vec<GroupItem>, &mut Vec<GroupItem>) -> Result<T>) -> Result<(String, T)> {
    let ast = liberty_parser::ast::LibertyAst::from_string(text).map_err(|e| anyhow::anyhow!("{e:?}"))?;
    let mut top = ast.0;
    let [GroupItem::Group(kind, _, library)] = top.as_mut_slice() else {
        bail!("expected one library group");
    };
    if kind != "library" {
        bail!("top group is {kind}, not library");
    }
    let position = library
        .iter()
        .position(|item| matches!(item, GroupItem::Group(kind, name, _) if kind == "cell" && unquote(name) == cell))
        .with_context(|| format!("no cell {cell}"))?;
    let GroupItem::Group(_, _, mut items) = library[position].clone() else { unreachable!("matched as a group") };
    let found = edit(library, &mut items)?;
    let position = library
        .iter()
        .position(|item| matches!(item, GroupItem::Group(kind, name, _) if kind == "cell" && unquote(name) == cell))
        .with_context(|| format!("no cell {cell}"))?;
    if let GroupItem::Group(_, _, target) = &mut library[position] {
        *target = items;
    }
    let mut out = String::new();
    for item in &top {
        render(item, 0, &mut out);
    }
    Ok((out, found))
}

/// A written library with one cell's derates in place of any it had: the
/// path_depth (and path_distance) template ahead of the cells, and the cell's
/// ocv_derate group with its ocv_derate_group after the area.
pub fn write_derates(library_text: &str, cell: &str, derates: &CellDerates) -> Result<String> {
    check_derates(derates).with_context(|| format!("cell {cell} derates"))?;
    let by_distance = !derates.distances.is_empty();
    let template = derate_template(derates.depths.len(), derates.distances.len());
    let (out, ()) = with_cell(library_text, cell, |library, items| {
        library.retain(|item| !matches!(item, GroupItem::Group(kind, name, _) if kind == "ocv_table_template" && unquote(name) == template));
        let first_cell = library.iter().position(|item| matches!(item, GroupItem::Group(kind, _, _) if kind == "cell")).unwrap_or(library.len());
        let mut indices = vec![text("variable_1", "path_depth")];
        if by_distance {
            indices.push(text("variable_2", "path_distance"));
        }
        indices.push(GroupItem::ComplexAttr("index_1".to_string(), vec![Value::FloatGroup(derates.depths.clone())]));
        if by_distance {
            indices.push(GroupItem::ComplexAttr("index_2".to_string(), vec![Value::FloatGroup(derates.distances.clone())]));
        }
        library.insert(first_cell, GroupItem::Group("ocv_table_template".to_string(), quote(&template), indices));

        items.retain(|item| !is_derate_item(item));
        let after_area = items.iter().position(|item| matches!(item, GroupItem::SimpleAttr(name, _) if name == "area")).map_or(0, |k| k + 1);
        let name = derate_group(cell);
        let group = GroupItem::Group(
            "ocv_derate".to_string(),
            quote(&name),
            vec![derate_factors(&template, "early", &derates.early, by_distance), derate_factors(&template, "late", &derates.late, by_distance)],
        );
        items.insert(after_area, group);
        items.insert(after_area + 1, text("ocv_derate_group", &name));
        Ok(())
    })?;
    drop_unused_derate_templates(&out)
}

/// Names of the templates that some ocv_derate_factors group uses.
fn used_derate_templates(items: &[GroupItem], used: &mut HashSet<String>) {
    for item in items {
        if let GroupItem::Group(kind, name, inner) = item {
            if kind == "ocv_derate_factors" {
                used.insert(unquote(name));
            }
            used_derate_templates(inner, used);
        }
    }
}

/// A library without the ocv_table_template groups that no factors group
/// uses, as a cell written again on another index leaves its old one.
fn drop_unused_derate_templates(text: &str) -> Result<String> {
    let ast = liberty_parser::ast::LibertyAst::from_string(text).map_err(|e| anyhow::anyhow!("{e:?}"))?;
    let mut top = ast.0;
    let [GroupItem::Group(_, _, library)] = top.as_mut_slice() else {
        bail!("expected one library group");
    };
    let mut used = HashSet::new();
    used_derate_templates(library, &mut used);
    library.retain(|item| !matches!(item, GroupItem::Group(kind, name, _) if kind == "ocv_table_template" && !used.contains(&unquote(name))));
    let mut out = String::new();
    for item in &top {
        render(item, 0, &mut out);
    }
    Ok(out)
}

/// A written library with one cell's depth derates taken out, and whether it had any.
pub fn drop_derates(text: &str, cell: &str) -> Result<(String, bool)> {
    let (out, had) = with_cell(text, cell, |_, items| {
        let before = items.len();
        items.retain(|item| !is_derate_item(item));
        Ok(items.len() != before)
    })?;
    Ok((drop_unused_derate_templates(&out)?, had))
}

fn attribute_text(items: &[GroupItem], key: &str) -> Option<String> {
    items.iter().find_map(|item| match item {
        GroupItem::SimpleAttr(name, value) if name == key => Some(unquote(&format_value(value))),
        _ => None,
    })
}

fn float_list(items: &[GroupItem], key: &str) -> Result<Vec<f64>> {
    let found: Vec<&Vec<Value>> = items
        .iter()
        .filter_map(|item| match item {
            GroupItem::ComplexAttr(name, values) if name == key => Some(values),
            _ => None,
        })
        .collect();
    let [values] = found.as_slice() else {
        bail!("{} {key} attributes, one expected", found.len());
    };
    match values.as_slice() {
        [Value::FloatGroup(numbers)] => Ok(numbers.clone()),
        [Value::Float(number)] => Ok(vec![*number]),
        other => bail!("{key} holds {other:?}, not one list of numbers"),
    }
}

/// Index of an ocv_table_template: depths, and distances where it has a second axis.
type DerateIndex = (Vec<f64>, Vec<f64>);

fn derate_index(items: &[GroupItem]) -> Result<DerateIndex> {
    if attribute_text(items, "variable_1").as_deref() != Some("path_depth") {
        bail!("variable_1 is not path_depth");
    }
    let depths = float_list(items, "index_1")?;
    match attribute_text(items, "variable_2").as_deref() {
        None => {
            if items.iter().any(|item| matches!(item, GroupItem::ComplexAttr(name, _) if name == "index_2")) {
                bail!("index_2 without variable_2");
            }
            Ok((depths, Vec::new()))
        }
        Some("path_distance") => Ok((depths, float_list(items, "index_2")?)),
        Some(other) => bail!("variable_2 is {other}, not path_distance"),
    }
}

/// Rows of a factors group's values: one list for a table by depth alone,
/// one list a depth for a table by depth and distance.
fn derate_values(items: &[GroupItem], index: &DerateIndex) -> Result<Vec<Vec<f64>>> {
    let (depths, distances) = index;
    let found: Vec<&Vec<Value>> = items
        .iter()
        .filter_map(|item| match item {
            GroupItem::ComplexAttr(name, values) if name == "values" => Some(values),
            _ => None,
        })
        .collect();
    let [values] = found.as_slice() else {
        bail!("{} values attributes, one expected", found.len());
    };
    let rows: Vec<Vec<f64>> = values
        .iter()
        .map(|value| match value {
            Value::FloatGroup(numbers) => Ok(numbers.clone()),
            Value::Float(number) => Ok(vec![*number]),
            other => bail!("values hold {other:?}, not lists of numbers"),
        })
        .collect::<Result<_>>()?;
    if distances.is_empty() {
        let [row] = rows.as_slice() else {
            bail!("{} value rows for a table by depth alone", rows.len());
        };
        if row.len() != depths.len() {
            bail!("{} values for {} depths", row.len(), depths.len());
        }
        return Ok(row.iter().map(|&v| vec![v]).collect());
    }
    if rows.len() != depths.len() || rows.iter().any(|row| row.len() != distances.len()) {
        bail!("values of {} rows for {} depths, each to hold {} distances", rows.len(), depths.len(), distances.len());
    }
    Ok(rows)
}

/// The derates of every cell of a written library that names an
/// ocv_derate_group, through the template its factors name.
pub fn read_derates(text: &str) -> Result<std::collections::BTreeMap<String, CellDerates>> {
    let ast = liberty_parser::ast::LibertyAst::from_string(text).map_err(|e| anyhow::anyhow!("{e:?}"))?;
    let [GroupItem::Group(_, _, library)] = ast.0.as_slice() else {
        bail!("expected one library group");
    };
    let mut templates = std::collections::BTreeMap::new();
    for item in library {
        if let GroupItem::Group(kind, name, items) = item {
            if kind == "ocv_table_template" {
                templates.insert(unquote(name), derate_index(items).with_context(|| format!("ocv_table_template {name}"))?);
            }
        }
    }
    let mut found = std::collections::BTreeMap::new();
    for item in library {
        let GroupItem::Group(kind, cell, items) = item else { continue };
        if kind != "cell" {
            continue;
        }
        let cell = unquote(cell);
        let Some(name) = attribute_text(items, "ocv_derate_group") else { continue };
        let read = (|| -> Result<CellDerates> {
            let groups: Vec<&Vec<GroupItem>> = items
                .iter()
                .chain(library.iter())
                .filter_map(|item| match item {
                    GroupItem::Group(kind, group, factors) if kind == "ocv_derate" && unquote(group) == name => Some(factors),
                    _ => None,
                })
                .collect();
            let [factors] = groups.as_slice() else {
                bail!("{} ocv_derate groups named {name}, one expected", groups.len());
            };
            let mut sides: [Option<(&DerateIndex, Vec<Vec<f64>>)>; 2] = [None, None];
            for item in factors.iter() {
                let GroupItem::Group(kind, template, values) = item else { continue };
                if kind != "ocv_derate_factors" {
                    continue;
                }
                let side = match attribute_text(values, "derate_type").as_deref() {
                    Some("early") => 0,
                    Some("late") => 1,
                    other => bail!("ocv_derate_factors of derate_type {other:?}"),
                };
                if sides[side].is_some() {
                    bail!("two {} factors", ["early", "late"][side]);
                }
                let index = templates.get(&unquote(template)).with_context(|| format!("no ocv_table_template {template}"))?;
                let rows = derate_values(values, index).with_context(|| format!("{} factors", ["early", "late"][side]))?;
                sides[side] = Some((index, rows));
            }
            let [Some((early_index, early)), Some((late_index, late))] = sides else {
                bail!("ocv_derate {name} lacks its early or late factors");
            };
            if early_index != late_index {
                bail!("early and late factors of {name} use other indices");
            }
            let (depths, distances) = early_index.clone();
            Ok(CellDerates { depths, distances, early, late })
        })();
        found.insert(cell.clone(), read.with_context(|| format!("cell {cell} derates"))?);
    }
    Ok(found)
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

fn check_table(table: &Table) -> Result<()> {
    for (name, index) in [("index_1", &table.index_1), ("index_2", &table.index_2)] {
        if index.is_empty() {
            bail!("{} is empty", name);
        }
        for &point in index {
            check_number(name, point)?;
        }
        if index.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{} is not increasing", name);
        }
    }
    if table.values.len() != table.index_1.len()
        || table
            .values
            .iter()
            .any(|row| row.len() != table.index_2.len())
    {
        bail!(
            "values are not {} by {}",
            table.index_1.len(),
            table.index_2.len()
        );
    }
    for &value in table.values.iter().flatten() {
        check_number("values", value)?;
    }
    Ok(())
}

fn check_sigma(table: &Table) -> Result<()> {
    check_table(table)?;
    if let Some(value) = table.values.iter().flatten().find(|&&value| value < 0.0) {
        bail!("sigma {} is negative", value);
    }
    Ok(())
}

/// A constraint table is 2-D, or one row over index_1 for a pulse width.
fn check_constraint(group: &ConstraintTables, table: &Table) -> Result<()> {
    check_number("violation_delay_degrade_pct", group.degrade_pct)?;
    if !table.index_2.is_empty() {
        return check_table(table);
    }
    check_table(&Table {
        index_1: table.index_1.clone(),
        index_2: vec![0.0],
        values: table.values.first().map(|row| row.iter().map(|&v| vec![v]).collect()).unwrap_or_default(),
    })?;
    if table.values.len() != 1 {
        bail!("a one-axis table has {} rows", table.values.len());
    }
    Ok(())
}

fn check_number(what: &str, value: f64) -> Result<()> {
    if !value.is_finite() {
        bail!("{} is {}", what, value);
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

fn quote(name: &str) -> String {
    format!("\"{}\"", name)
}

fn text(name: &str, value: &str) -> GroupItem {
    GroupItem::SimpleAttr(name.to_string(), Value::String(value.to_string()))
}

fn number(name: &str, value: f64) -> GroupItem {
    GroupItem::SimpleAttr(name.to_string(), Value::Float(value))
}

/// A written library with one arc's timing groups taken out: those of `pin`
/// whose related_pin and timing_type match. Finding none is an error.
pub fn drop_arc(text: &str, cell: &str, related: &str, pin: &str, timing_type: &str) -> Result<String> {
    let ast = liberty_parser::ast::LibertyAst::from_string(text).map_err(|e| anyhow::anyhow!("{e:?}"))?;
    let attribute = |items: &[GroupItem], key: &str| -> Option<String> {
        items.iter().find_map(|item| match item {
            GroupItem::SimpleAttr(name, value) if name == key => Some(unquote(&format_value(value))),
            _ => None,
        })
    };
    let mut dropped = 0;
    let mut top = ast.0;
    for library in top.iter_mut() {
        let GroupItem::Group(_, _, cells) = library else { continue };
        for item in cells.iter_mut() {
            let GroupItem::Group(kind, name, pins) = item else { continue };
            if kind != "cell" || unquote(name) != cell {
                continue;
            }
            for item in pins.iter_mut() {
                let GroupItem::Group(kind, name, groups) = item else { continue };
                if kind != "pin" || unquote(name) != pin {
                    continue;
                }
                let before = groups.len();
                groups.retain(|group| match group {
                    GroupItem::Group(kind, _, items) if kind == "timing" => {
                        !(attribute(items, "related_pin").as_deref() == Some(related)
                            && attribute(items, "timing_type").as_deref() == Some(timing_type))
                    }
                    _ => true,
                });
                dropped += before - groups.len();
            }
        }
    }
    if dropped == 0 {
        bail!("{cell}: no timing group {related} -> {pin} of type {timing_type} to take out");
    }
    let mut out = String::new();
    for item in &top {
        render(item, 0, &mut out);
    }
    Ok(out)
}

pub fn render(item: &GroupItem, level: usize, out: &mut String) {
    let indent = "    ".repeat(level);
    match item {
        GroupItem::SimpleAttr(name, value) => {
            out.push_str(&format!("{}{} : {};\n", indent, name, format_value(value)));
        }
        GroupItem::ComplexAttr(name, values) => {
            // rows of a table one per line
            let separator = if values.len() > 1
                && values
                    .iter()
                    .all(|value| matches!(value, Value::FloatGroup(_)))
            {
                format!(", \\\n{}{}", indent, " ".repeat(name.len() + 1))
            } else {
                ", ".to_string()
            };
            let joined: Vec<String> = values.iter().map(format_value).collect();
            out.push_str(&format!(
                "{}{}({});\n",
                indent,
                name,
                joined.join(&separator)
            ));
        }
        GroupItem::Group(kind, name, items) => {
            if kind == "cell" {
                out.push('\n');
            }
            out.push_str(&format!("{}{} ({}) {{\n", indent, kind, name));
            for child in items {
                render(child, level + 1, out);
            }
            out.push_str(&format!("{}}}\n", indent));
        }
        GroupItem::Comment(comment) => {
            out.push_str(&format!("{}/* {} */\n", indent, comment.trim()));
        }
    }
}

fn format_value(value: &Value) -> String {
    match value {
        Value::Bool(flag) => flag.to_string(),
        Value::Float(number) => format_number(*number),
        Value::FloatGroup(numbers) => {
            let joined: Vec<String> = numbers
                .iter()
                .map(|&number| format_number(number))
                .collect();
            quote(&joined.join(", "))
        }
        Value::String(string) => quote(string),
        Value::Expression(expression) => expression.clone(),
    }
}

/// Ten significant digits, exponent form outside 1e-4 to 1e6.
fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let rounded: f64 = format!("{:.9e}", value)
        .parse()
        .expect("a formatted float parses back");
    if (1e-4..1e6).contains(&rounded.abs()) {
        format!("{}", rounded)
    } else {
        format!("{:e}", rounded)
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use liberty_parser::liberty::Group;

    use super::*;
    use crate::cell::{Arc, Latch, PgPin, Sense, SignalPin, TimingType};
    use crate::char::constraint::Kind;
    use crate::char::PinCap;
    use crate::kit::shipped;

    const SMALL: &str = include_str!("../tests/cases/liberty_small.lib");

    /// Table whose every entry differs, offset per table.
    fn table(rows: usize, columns: usize, offset: f64) -> Table {
        Table {
            index_1: (0..rows).map(|i| 0.01 * 3f64.powi(i as i32)).collect(),
            index_2: (0..columns).map(|j| 0.0005 * 4f64.powi(j as i32)).collect(),
            values: (0..rows)
                .map(|i| {
                    (0..columns)
                        .map(|j| offset + 0.1 * i as f64 + 0.01 * j as f64 + 1.234567e-4)
                        .collect()
                })
                .collect(),
        }
    }

    fn arc_tables(
        input: &str,
        output: &str,
        kind: TimingType,
        sense: Sense,
        size: (usize, usize),
        offset: f64,
    ) -> ArcTables {
        ArcTables {
            arc: Arc {
                input: input.to_string(),
                output: output.to_string(),
                timing_type: kind,
                sense,
                side_states: Vec::new(),
            },
            cell_rise: table(size.0, size.1, offset),
            cell_fall: table(size.0, size.1, offset + 1.0),
            rise_transition: table(size.0, size.1, offset + 2.0),
            fall_transition: table(size.0, size.1, offset + 3.0),
            sigma: None,
        }
    }

    fn pin(name: &str, direction: Direction) -> SignalPin {
        SignalPin {
            name: name.to_string(),
            direction,
            related_power_pin: "PWR".to_string(),
            related_ground_pin: "GND".to_string(),
        }
    }

    fn supplies() -> Vec<PgPin> {
        vec![
            PgPin {
                name: "PWR".to_string(),
                pg_type: "primary_power".to_string(),
                voltage_name: "PWR".to_string(),
            },
            PgPin {
                name: "GND".to_string(),
                pg_type: "primary_ground".to_string(),
                voltage_name: "GND".to_string(),
            },
        ]
    }

    /// Isolation gate, X = A & !SLEEP, on a 2 by 3 grid.
    fn isolate() -> CellResult {
        let arcs = vec![
            arc_tables(
                "A",
                "X",
                TimingType::Combinational,
                Sense::Positive,
                (2, 3),
                0.0,
            ),
            arc_tables(
                "SLEEP",
                "X",
                TimingType::Combinational,
                Sense::Negative,
                (2, 3),
                10.0,
            ),
        ];
        CellResult {
            cell: Cell {
                name: "nokit_isolate".to_string(),
                ports: ["A", "SLEEP", "GND", "PWR", "X"].map(String::from).to_vec(),
                pg_pins: supplies(),
                pins: vec![
                    pin("A", Direction::Input),
                    pin("SLEEP", Direction::Input),
                    pin("X", Direction::Output),
                ],
                functions: BTreeMap::from([("X".to_string(), "(A&!SLEEP)".to_string())]),
                arcs: arcs.iter().map(|arc| arc.arc.clone()).collect(),
                latch: None,
                area: 3.75,
            },
            arcs,
            caps: BTreeMap::from([
                (
                    "A".to_string(),
                    PinCap {
                        rise: 0.0016,
                        fall: 0.0014,
                    },
                ),
                (
                    "SLEEP".to_string(),
                    PinCap {
                        rise: 0.0021,
                        fall: 0.0023,
                    },
                ),
            ]),
            constraints: Vec::new(),
        }
    }

    /// Transparent-high latch on a 3 by 2 grid.
    fn hold() -> CellResult {
        let arcs = vec![
            arc_tables(
                "D",
                "Q",
                TimingType::Combinational,
                Sense::Positive,
                (3, 2),
                20.0,
            ),
            arc_tables(
                "SLEEP_B",
                "Q",
                TimingType::RisingEdge,
                Sense::Non,
                (3, 2),
                30.0,
            ),
        ];
        CellResult {
            cell: Cell {
                name: "nokit_hold".to_string(),
                ports: ["D", "SLEEP_B", "GND", "PWR", "Q"]
                    .map(String::from)
                    .to_vec(),
                pg_pins: supplies(),
                pins: vec![
                    pin("D", Direction::Input),
                    pin("SLEEP_B", Direction::Input),
                    pin("Q", Direction::Output),
                ],
                functions: BTreeMap::from([("Q".to_string(), "IQ".to_string())]),
                arcs: arcs.iter().map(|arc| arc.arc.clone()).collect(),
                latch: Some(Latch {
                    data: "D".to_string(),
                    enable: "SLEEP_B".to_string(),
                }),
                area: 5.0,
            },
            arcs,
            caps: BTreeMap::from([
                (
                    "D".to_string(),
                    PinCap {
                        rise: 0.0011,
                        fall: 0.0012,
                    },
                ),
                (
                    "SLEEP_B".to_string(),
                    PinCap {
                        rise: 0.0017,
                        fall: 0.0015,
                    },
                ),
            ]),
            constraints: vec![
                constraint(Kind::Setup, "D", Some(-0.2), Some(0.3)),
                constraint(Kind::Hold, "D", Some(0.1), Some(-0.4)),
                constraint(Kind::Pulse, "SLEEP_B", Some(0.15), None),
            ],
        }
    }

    /// Constraint tables whose every entry differs; a pulse width is one row.
    fn constraint(kind: Kind, pin: &str, rise: Option<f64>, fall: Option<f64>) -> ConstraintTables {
        let make = |offset: f64| {
            let mut table = table(3, 2, offset);
            table.index_1 = vec![0.01, 0.5, 1.5];
            if kind == Kind::Pulse {
                table.index_2.clear();
                table.values = vec![table.values.iter().map(|row| row[0]).collect()];
            } else {
                table.index_2 = vec![0.01, 0.5];
            }
            table
        };
        ConstraintTables {
            pin: pin.to_string(),
            related_pin: "SLEEP_B".to_string(),
            kind,
            rise: rise.map(make),
            fall: fall.map(make),
            degrade_pct: 10.0,
        }
    }

    fn close(left: f64, right: f64) -> bool {
        (left - right).abs() <= 1e-9 * left.abs().max(right.abs())
    }

    fn written() -> String {
        let small = shipped::parse(SMALL).unwrap();
        write_library(&small, "nokit_written", &[isolate(), hold()]).unwrap()
    }

    fn library(text: &str) -> Group {
        liberty_parser::parse_lib(text).unwrap().0.remove(0)
    }

    #[test]
    fn header_conventions_survive() {
        let text = written();
        let back = shipped::parse(&text).unwrap();
        let small = shipped::parse(SMALL).unwrap();
        assert_eq!(back.name, "nokit_written");
        assert_eq!(back.thresholds, small.thresholds);
        assert_eq!(back.waveform, small.waveform);
        assert_eq!(back.voltage_map, small.voltage_map);
        assert_eq!(
            (back.time_unit_ns, back.cap_unit_pf),
            (small.time_unit_ns, small.cap_unit_pf)
        );
        assert_eq!(
            (back.nom_voltage, back.nom_temperature),
            (small.nom_voltage, small.nom_temperature)
        );

        // order readers rely on
        let first_group = text.find(") {\n        ").unwrap();
        assert!(text.find("define(").unwrap() < first_group);
        assert!(
            text.find("wire_load (\"Tiny\")").unwrap() < text.find("default_wire_load :").unwrap()
        );
        assert!(
            text.find("operating_conditions (").unwrap()
                < text.find("default_operating_conditions").unwrap()
        );
    }

    #[test]
    fn templates_replaced() {
        let library = library(&written());
        let names: BTreeSet<String> = library
            .iter_subgroups_of_type("lu_table_template")
            .map(|group| unquote(&group.name))
            .collect();
        let expected: BTreeSet<String> = ["constraint_3", "del_1_2_3", "del_1_3_2", "ramp_template", "vio_3_2"]
            .map(String::from)
            .into();
        assert_eq!(names, expected);
        assert_eq!(
            library.iter_subgroups_of_type("power_lut_template").count(),
            0
        );

        let template = library
            .iter_subgroups_of_type("lu_table_template")
            .find(|group| unquote(&group.name) == "del_1_2_3")
            .unwrap();
        assert_eq!(
            template.simple_attribute("variable_1"),
            Some(&Value::String("input_net_transition".to_string()))
        );
        assert_eq!(
            template.simple_attribute("variable_2"),
            Some(&Value::String("total_output_net_capacitance".to_string()))
        );
        assert_eq!(
            template.complex_attribute("index_1"),
            Some(&vec![Value::FloatGroup(vec![1.0, 2.0])])
        );
        assert_eq!(
            template.complex_attribute("index_2"),
            Some(&vec![Value::FloatGroup(vec![1.0, 2.0, 3.0])])
        );
    }

    #[test]
    fn arcs_and_tables() {
        let back = shipped::parse(&written()).unwrap();
        let cell = back.cell("nokit_isolate").unwrap();
        assert_eq!(cell.area, 3.75);
        assert_eq!(cell.timings.len(), 2);
        let sleep = cell
            .timings
            .iter()
            .find(|timing| timing.related_pin == "SLEEP")
            .unwrap();
        assert_eq!(sleep.pin, "X");
        assert_eq!(sleep.timing_type, "combinational");
        assert_eq!(sleep.timing_sense.as_deref(), Some("negative_unate"));
        let expected = isolate().arcs[1].cell_fall.clone();
        let fall = &sleep.tables["cell_fall"];
        assert_eq!(fall.index_1, expected.index_1);
        assert_eq!(fall.index_2, expected.index_2);
        assert!(close(fall.values[1][2], expected.values[1][2]));
        assert!(close(fall.values[0][0], expected.values[0][0]));
        assert!(!close(fall.values[0][2], fall.values[1][0]));
        let a = cell
            .timings
            .iter()
            .find(|timing| timing.related_pin == "A")
            .unwrap();
        assert_eq!(a.timing_sense.as_deref(), Some("positive_unate"));
        assert!(close(
            a.tables["fall_transition"].values[1][1],
            3.0 + 0.1 + 0.01 + 1.234567e-4
        ));

        let latch = back.cell("nokit_hold").unwrap();
        let enable = latch
            .timings
            .iter()
            .find(|timing| timing.related_pin == "SLEEP_B" && timing.pin == "Q")
            .unwrap();
        assert_eq!(enable.timing_type, "rising_edge");
        assert_eq!(enable.timing_sense.as_deref(), Some("non_unate"));
        assert_eq!(enable.tables["rise_transition"].values.len(), 3);
        assert_eq!(latch.grid("Q", "D").unwrap().1.len(), 2);
    }

    #[test]
    fn pins_and_latch() {
        let text = written();
        let back = shipped::parse(&text).unwrap();
        let cell = back.cell("nokit_isolate").unwrap();
        let a = &cell.pins[0];
        assert_eq!((a.name.as_str(), a.direction.as_str()), ("A", "input"));
        assert!(close(a.capacitance.unwrap(), 0.0015));
        assert_eq!(a.rise_capacitance, Some(0.0016));
        assert_eq!(a.fall_capacitance, Some(0.0014));
        assert_eq!(a.related_power_pin.as_deref(), Some("PWR"));
        assert_eq!(a.related_ground_pin.as_deref(), Some("GND"));
        let x = &cell.pins[2];
        assert_eq!(x.direction, "output");
        assert_eq!(x.function.as_deref(), Some("(A&!SLEEP)"));
        assert_eq!(cell.pg_types["GND"], "primary_ground");

        // raw groups for what the reader does not keep
        let library = library(&text);
        let isolate_group = library.get_cell("\"nokit_isolate\"").unwrap();
        let output = isolate_group.get_pin("\"X\"").unwrap();
        assert_eq!(
            output.simple_attribute("max_capacitance"),
            Some(&Value::Float(0.0005 * 16.0))
        );
        assert!(isolate_group
            .get_pin("\"SLEEP\"")
            .unwrap()
            .simple_attribute("clock")
            .is_none());

        let hold_group = library.get_cell("\"nokit_hold\"").unwrap();
        let latch = hold_group.iter_subgroups_of_type("latch").next().unwrap();
        assert_eq!(latch.name, "\"IQ\", \"IQ_N\"");
        assert_eq!(
            latch.simple_attribute("data_in"),
            Some(&Value::String("D".to_string()))
        );
        assert_eq!(
            latch.simple_attribute("enable"),
            Some(&Value::String("SLEEP_B".to_string()))
        );
        let enable = hold_group.get_pin("\"SLEEP_B\"").unwrap();
        assert_eq!(
            enable.simple_attribute("clock"),
            Some(&Value::String("true".to_string()))
        );
        assert!(hold_group
            .get_pin("\"D\"")
            .unwrap()
            .simple_attribute("clock")
            .is_none());
        assert_eq!(
            hold_group
                .get_pin("\"Q\"")
                .unwrap()
                .simple_attribute("function"),
            Some(&Value::String("IQ".to_string()))
        );
    }

    #[test]
    fn constraint_groups() {
        let text = written();
        let back = shipped::parse(&text).unwrap();
        let latch = back.cell("nokit_hold").unwrap();
        let expected = hold();
        for group in &expected.constraints {
            let timing = latch
                .timings
                .iter()
                .find(|t| t.timing_type == group.kind.timing_type())
                .unwrap();
            assert_eq!((timing.pin.as_str(), timing.related_pin.as_str()), (group.pin.as_str(), "SLEEP_B"));
            assert_eq!(timing.timing_sense, None);
            assert_eq!(timing.violation_delay_degrade_pct, Some(10.0));
            for (kind, table) in [("rise_constraint", &group.rise), ("fall_constraint", &group.fall)] {
                let Some(table) = table else {
                    assert!(!timing.tables.contains_key(kind), "{kind}");
                    continue;
                };
                let read = &timing.tables[kind];
                assert_eq!(read.index_1, table.index_1);
                assert_eq!(read.index_2, table.index_2);
                assert_eq!(read.values.len(), table.values.len());
                for (row, written_row) in read.values.iter().zip(&table.values) {
                    assert!(row.iter().zip(written_row).all(|(a, b)| close(*a, *b)), "{kind} {row:?}");
                }
                let variables: &[&str] = if group.kind == Kind::Pulse {
                    &["related_pin_transition"]
                } else {
                    &["related_pin_transition", "constrained_pin_transition"]
                };
                assert_eq!(read.variables, variables);
            }
        }
        // rise and fall differ, and a negative figure survives
        let setup = latch.timings.iter().find(|t| t.timing_type == "setup_falling").unwrap();
        assert!(setup.tables["rise_constraint"].values[0][0] < 0.0);
        assert!(!close(setup.tables["rise_constraint"].values[2][1], setup.tables["fall_constraint"].values[2][1]));
    }

    #[test]
    fn bad_constraints_fail() {
        let small = shipped::parse(SMALL).unwrap();
        let mut not_a_number = hold();
        not_a_number.constraints[1].fall.as_mut().unwrap().values[2][0] = f64::INFINITY;
        assert!(write_library(&small, "nokit", &[not_a_number]).is_err());
        let mut two_rows = hold();
        let pulse = two_rows.constraints[2].rise.as_mut().unwrap();
        pulse.values.push(pulse.values[0].clone());
        assert!(write_library(&small, "nokit", &[two_rows]).is_err());
        let mut short_row = hold();
        short_row.constraints[2].rise.as_mut().unwrap().values[0].pop();
        assert!(write_library(&small, "nokit", &[short_row]).is_err());
        let mut no_table = hold();
        no_table.constraints[0].rise = None;
        no_table.constraints[0].fall = None;
        assert!(write_library(&small, "nokit", &[no_table]).is_err());
        let mut no_degrade = hold();
        no_degrade.constraints[0].degrade_pct = f64::NAN;
        assert!(write_library(&small, "nokit", &[no_degrade]).is_err());
    }

    #[test]
    fn bad_results_fail() {
        let small = shipped::parse(SMALL).unwrap();

        let mut ragged = isolate();
        ragged.arcs[0].cell_rise.values[1].pop();
        assert!(write_library(&small, "nokit", &[ragged]).is_err());

        let mut no_cap = isolate();
        no_cap.caps.remove("SLEEP");
        let error = write_library(&small, "nokit", &[no_cap]).unwrap_err();
        assert!(format!("{:#}", error).contains("SLEEP"));

        let mut no_function = isolate();
        no_function.cell.functions.clear();
        assert!(write_library(&small, "nokit", &[no_function]).is_err());

        let mut unknown_supply = isolate();
        unknown_supply.cell.pg_pins[0].voltage_name = "VDDX".to_string();
        assert!(write_library(&small, "nokit", &[unknown_supply]).is_err());

        let mut not_a_number = isolate();
        not_a_number.arcs[1].fall_transition.values[0][1] = f64::NAN;
        assert!(write_library(&small, "nokit", &[not_a_number]).is_err());
    }

    /// Sigma on a 3 by 4 grid of its own, every entry different, offset per table.
    fn sigma() -> SigmaTables {
        let make = |offset: f64| Table {
            index_1: vec![0.01, 0.1, 0.5],
            index_2: vec![0.001, 0.01, 0.05, 0.2],
            values: [
                [0.002, 0.003, 0.006, 0.011],
                [0.005, 0.007, 0.010, 0.016],
                [0.009, 0.012, 0.017, 0.025],
            ]
            .iter()
            .map(|row| row.iter().map(|value| value + offset).collect())
            .collect(),
        };
        SigmaTables {
            cell_rise: make(0.0),
            cell_fall: make(0.0001),
            rise_transition: make(0.0002),
            fall_transition: make(0.0003),
        }
    }

    /// The isolation gate with sigma on its SLEEP arc only.
    fn isolate_sigma() -> CellResult {
        let mut result = isolate();
        result.arcs[1].sigma = Some(sigma());
        result
    }

    fn written_sigma() -> String {
        let small = shipped::parse(SMALL).unwrap();
        write_library(&small, "nokit_sigma", &[isolate_sigma(), hold()]).unwrap()
    }

    fn assert_same(kind: &str, read: &Table, expected: &Table) {
        assert_eq!(read.index_1, expected.index_1, "{kind}");
        assert_eq!(read.index_2, expected.index_2, "{kind}");
        assert_eq!(read.values.len(), expected.values.len(), "{kind}");
        for (row, expected_row) in read.values.iter().zip(&expected.values) {
            assert_eq!(row.len(), expected_row.len(), "{kind}");
            assert!(row.iter().zip(expected_row).all(|(a, b)| close(*a, *b)), "{kind} {row:?}");
        }
    }

    #[test]
    fn dropped_arc_leaves_the_others() {
        let small = shipped::parse(SMALL).unwrap();
        let written = write_library(&small, "nokit_written", &[hold()]).unwrap();
        let text = drop_arc(&written, "nokit_hold", "SLEEP_B", "Q", "rising_edge").unwrap();
        assert!(text.contains("related_pin : \"D\""));
        assert!(!text.contains("rising_edge"));
        assert!(drop_arc(&text, "nokit_hold", "SLEEP_B", "Q", "rising_edge").is_err());
        assert!(drop_arc(&written, "nokit_other", "D", "Q", "combinational").is_err());
    }

    #[test]
    fn sigma_round_trip() {
        let text = written_sigma();
        let back = shipped::parse(&text).unwrap();
        let read = read_sigma(&back, "nokit_isolate", "SLEEP", "X").unwrap();
        let expected = sigma();
        for ((kind, table), (_, expected)) in sigma_tables(&read).into_iter().zip(sigma_tables(&expected)) {
            assert_same(kind, table, expected);
        }
        assert!(!close(read.cell_rise.values[2][3], read.fall_transition.values[2][3]));

        // arc without sigma, and a cell whose tables are all NLDM
        let error = read_sigma(&back, "nokit_isolate", "A", "X").unwrap_err();
        assert!(format!("{error:#}").contains("0 timing groups"), "{error:#}");
        assert!(read_sigma(&back, "nokit_hold", "D", "Q").is_err());
        assert!(!written().contains("ocv_sigma"));

        // own template, sigma_type, after the NLDM tables
        let library = library(&text);
        assert!(library
            .iter_subgroups_of_type("lu_table_template")
            .any(|group| unquote(&group.name) == "del_1_3_4"));
        let output = library.get_cell("\"nokit_isolate\"").unwrap().get_pin("\"X\"").unwrap();
        let timing = output
            .iter_subgroups_of_type("timing")
            .find(|group| group.simple_attribute("related_pin") == Some(&Value::String("SLEEP".to_string())))
            .unwrap();
        let kinds: Vec<&str> = timing.subgroups.iter().map(|group| group.type_.as_str()).collect();
        assert_eq!(
            kinds,
            [
                "cell_rise",
                "cell_fall",
                "rise_transition",
                "fall_transition",
                "ocv_sigma_cell_rise",
                "ocv_sigma_cell_fall",
                "ocv_sigma_rise_transition",
                "ocv_sigma_fall_transition"
            ]
        );
        for group in &timing.subgroups[4..] {
            assert_eq!(unquote(&group.name), "del_1_3_4");
            assert_eq!(
                group.simple_attribute("sigma_type"),
                Some(&Value::String("early_and_late".to_string()))
            );
        }
    }

    #[test]
    fn bad_sigma_fails() {
        let small = shipped::parse(SMALL).unwrap();
        let write = |change: &dyn Fn(&mut SigmaTables)| {
            let mut result = isolate_sigma();
            change(result.arcs[1].sigma.as_mut().unwrap());
            write_library(&small, "nokit", &[result]).map_err(|error| format!("{error:#}"))
        };
        let names = |message: &str, kind: &str| {
            assert!(message.contains("cell nokit_isolate SLEEP to X"), "{message}");
            assert!(message.contains(kind), "{message}");
        };

        // zero stands, just below it fails
        assert!(write(&|sigma| sigma.cell_fall.values[1][2] = 0.0).is_ok());
        let message = write(&|sigma| sigma.cell_fall.values[1][2] = -1e-12).unwrap_err();
        names(&message, "ocv_sigma_cell_fall");
        assert!(message.contains("negative"), "{message}");

        let message = write(&|sigma| sigma.rise_transition.values[0][3] = f64::NAN).unwrap_err();
        names(&message, "ocv_sigma_rise_transition");
        let message = write(&|sigma| sigma.cell_rise.values[2][0] = f64::INFINITY).unwrap_err();
        names(&message, "ocv_sigma_cell_rise");

        // values against indices
        let message = write(&|sigma| {
            sigma.fall_transition.values[2].pop();
        })
        .unwrap_err();
        names(&message, "ocv_sigma_fall_transition");
        let message = write(&|sigma| sigma.cell_rise.index_2.push(0.4)).unwrap_err();
        names(&message, "ocv_sigma_cell_rise");
        let message = write(&|sigma| {
            sigma.cell_fall.values.pop();
        })
        .unwrap_err();
        names(&message, "ocv_sigma_cell_fall");
    }

    #[test]
    fn garbled_sigma_not_read() {
        let text = written_sigma();
        let read = |text: &str| shipped::parse(text).and_then(|back| read_sigma(&back, "nokit_isolate", "SLEEP", "X"));
        assert!(read(&text).is_ok());

        let late = text.replacen("sigma_type : \"early_and_late\"", "sigma_type : \"late\"", 1);
        assert_ne!(late, text);
        assert!(read(&late).is_err());

        let start = text.find("ocv_sigma_rise_transition").unwrap();
        let end = start + text[start..].find("ocv_sigma_fall_transition").unwrap();
        let missing = format!("{}{}", &text[..start], &text[end..]);
        let message = format!("{:#}", read(&missing).unwrap_err());
        assert!(message.contains("no ocv_sigma_rise_transition"), "{message}");

        let twice = format!("{}{}", &text[..end], &text[start..]);
        assert!(read(&twice).is_err());

        let negative = text.replacen("\"0.002, 0.003, 0.006, 0.011\"", "\"0.002, -0.003, 0.006, 0.011\"", 1);
        assert_ne!(negative, text);
        let message = format!("{:#}", read(&negative).unwrap_err());
        assert!(message.contains("negative"), "{message}");
    }

    /// Bilinear lookups of a sigma table read back from a written library.
    #[test]
    fn sigma_interpolation() {
        let back = shipped::parse(&written_sigma()).unwrap();
        let table = read_sigma(&back, "nokit_isolate", "SLEEP", "X").unwrap().cell_rise;
        let at = |slew: f64, load: f64| crate::char::interpolate(&table, slew, load).unwrap();

        // corners all differ
        let corners = [table.values[0][0], table.values[0][3], table.values[2][0], table.values[2][3]];
        assert!(corners.iter().enumerate().all(|(i, a)| corners[i + 1..].iter().all(|b| !close(*a, *b))));

        // inside, a third of the way on both axes: (4*2 + 2*5 + 2*3 + 7) / 9 ps
        assert!(close(at(0.04, 0.004), 0.031 / 9.0));

        // last slew interval, half way, a third on load: (2*(5 + 9) + (7 + 12)) / 6 ps
        assert!(close(at(0.3, 0.004), 0.047 / 6.0));

        // last load interval, a third on both: (4*6 + 2*10 + 2*11 + 16) / 9 ps
        assert!(close(at(0.04, 0.1), 0.082 / 9.0));

        // both last, slew 3/4 and load 1/5: 0.2*10 + 0.6*17 + 0.05*16 + 0.15*25 ps
        assert!(close(at(0.4, 0.08), 0.01675));

        // on a grid point
        assert!(close(at(0.1, 0.05), 0.010));
    }

    /// The OpenSTA case: the written inverter with sigma of 5% of each NLDM table.
    #[test]
    fn hand_sigma_library() {
        let back = shipped::parse(include_str!("../tests/cases/pocv_clkinvkapwr_4.lib")).unwrap();
        let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
        let read = read_sigma(&back, cell, "A", "Y").unwrap();
        let timing = &back.cell(cell).unwrap().timings[0];
        for ((kind, sigma), nominal) in sigma_tables(&read)
            .into_iter()
            .zip(["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
        {
            let nominal = &timing.tables[nominal];
            assert_eq!((&sigma.index_1, &sigma.index_2), (&nominal.index_1, &nominal.index_2), "{kind}");
            for (row, nominal_row) in sigma.values.iter().zip(&nominal.values) {
                for (value, delay) in row.iter().zip(nominal_row) {
                    assert!((value - 0.05 * delay.abs()).abs() <= 1e-6 * value, "{kind} {value} {delay}");
                }
            }
        }
    }

    fn derates() -> CellDerates {
        let depths: Vec<f64> = [1, 2, 3, 4, 6, 8, 16, 24, 32].iter().map(|&d| d as f64).collect();
        let late: Vec<Vec<f64>> = depths.iter().map(|d| vec![1.0 + 0.12 / d.sqrt()]).collect();
        let early: Vec<Vec<f64>> = depths.iter().map(|d| vec![1.0 - 0.11 / d.sqrt()]).collect();
        CellDerates { depths, distances: Vec::new(), early, late }
    }

    /// Depth by distance, every value its own: late 1 + (0.12 + 0.01 k) / sqrt(depth).
    fn distance_derates() -> CellDerates {
        let depths: Vec<f64> = [1, 2, 4, 8].iter().map(|&d| d as f64).collect();
        let distances = vec![0.0, 500.0, 2000.0];
        let late = depths.iter().map(|d| (0..3).map(|k| 1.0 + (0.12 + 0.01 * k as f64) / d.sqrt() + 1e-4 * d).collect()).collect();
        let early = depths.iter().map(|d| (0..3).map(|k| 1.0 - (0.11 + 0.01 * k as f64) / d.sqrt() - 1e-4 * d).collect()).collect();
        CellDerates { depths, distances, early, late }
    }

    #[test]
    fn derate_round_trip() {
        let written = written();
        let text = write_derates(&written, "nokit_hold", &derates()).unwrap();
        let back = read_derates(&text).unwrap();
        assert_eq!(back.len(), 1);
        let found = &back["nokit_hold"];
        assert_eq!(found.depths, derates().depths);
        assert!(found.distances.is_empty());
        assert!(found.late.iter().zip(&derates().late).all(|(a, b)| close(a[0], b[0])));
        assert!(found.early.iter().zip(&derates().early).all(|(a, b)| close(a[0], b[0])));
        assert!(text.contains("ocv_derate_group : \"epav_nokit_hold\""), "{text}");
        assert!(text.contains("ocv_table_template (\"aocv_depth_9\")"));

        // written again, the derates are replaced, not added
        let mut other = derates();
        other.late[0][0] = 1.5;
        let again = write_derates(&text, "nokit_hold", &other).unwrap();
        let by_distance = write_derates(&again, "nokit_hold", &distance_derates()).unwrap();
        assert_eq!(by_distance.matches("ocv_table_template").count(), 1, "{by_distance}");
        assert_eq!(again.matches("ocv_derate (").count(), 1);
        assert_eq!(again.matches("ocv_table_template").count(), 1);
        assert!(close(read_derates(&again).unwrap()["nokit_hold"].late[0][0], 1.5));

        // taken out, the cell keeps its arcs and the library its other cell
        let (dropped, had) = drop_derates(&again, "nokit_hold").unwrap();
        assert!(had && read_derates(&dropped).unwrap().is_empty());
        assert!(dropped.contains("nokit_isolate") && dropped.contains("related_pin : \"D\""));
        assert!(!drop_derates(&dropped, "nokit_hold").unwrap().1);
        assert!(write_derates(&written, "nokit_other", &derates()).is_err());
    }

    #[test]
    fn distance_derate_round_trip() {
        let text = write_derates(&written(), "nokit_hold", &distance_derates()).unwrap();
        assert!(text.contains("ocv_table_template (\"aocv_depth_distance_4x3\")"), "{text}");
        assert!(text.contains("variable_2 : \"path_distance\""));
        let back = &read_derates(&text).unwrap()["nokit_hold"];
        let sent = distance_derates();
        assert_eq!((&back.depths, &back.distances), (&sent.depths, &sent.distances));
        for (rows, sent_rows) in [(&back.late, &sent.late), (&back.early, &sent.early)] {
            for (row, sent_row) in rows.iter().zip(sent_rows) {
                assert_eq!(row.len(), 3);
                assert!(row.iter().zip(sent_row).all(|(a, b)| close(*a, *b)), "{row:?} {sent_row:?}");
            }
        }
        // the late values of depth 2 are its own row
        assert!(close(back.late[1][2], 1.0 + 0.14 / 2f64.sqrt() + 2e-4));

        // a ragged table is refused both ways
        let mut ragged = distance_derates();
        ragged.late[2].pop();
        assert!(write_derates(&written(), "nokit_hold", &ragged).is_err());
        let start = text.find("derate_type : \"late\"").unwrap();
        let row = start + text[start..].find("values(\"").unwrap() + "values(\"".len();
        let comma = row + text[row..].find(", ").unwrap();
        let short = format!("{}{}", &text[..row], &text[comma + 2..]);
        assert!(format!("{:#}", read_derates(&short).unwrap_err()).contains("rows"), "{short}");
        let mut unordered = distance_derates();
        unordered.distances.swap(0, 1);
        assert!(write_derates(&written(), "nokit_hold", &unordered).is_err());
    }

    #[test]
    fn header_names_the_distance_unit() {
        let text = write_derates(&written(), "nokit_hold", &distance_derates()).unwrap();
        assert_eq!(text.matches("distance_unit : \"1um\"").count(), 1, "{text}");
        assert_eq!(written().matches("distance_unit : \"1um\"").count(), 1);
    }

    #[test]
    fn derates_past_their_bounds_fail_the_write() {
        let written = written();
        let mut below = derates();
        below.late[3][0] = 0.999_999;
        assert!(format!("{:#}", write_derates(&written, "nokit_hold", &below).unwrap_err()).contains("below 1"));
        let mut above = derates();
        above.early[0][0] = 1.000_001;
        assert!(format!("{:#}", write_derates(&written, "nokit_hold", &above).unwrap_err()).contains("above 1"));
        let mut nan = derates();
        nan.late[2][0] = f64::NAN;
        assert!(write_derates(&written, "nokit_hold", &nan).is_err());
        let mut short = derates();
        short.early.pop();
        assert!(write_derates(&written, "nokit_hold", &short).is_err());
        let mut unordered = derates();
        unordered.depths.swap(1, 2);
        assert!(write_derates(&written, "nokit_hold", &unordered).is_err());
        let mut at_bounds = derates();
        at_bounds.late[8][0] = 1.0;
        at_bounds.early[8][0] = 1.0;
        assert!(write_derates(&written, "nokit_hold", &at_bounds).is_ok());
        let mut far_below = distance_derates();
        far_below.late[1][2] = 0.999_999;
        assert!(format!("{:#}", write_derates(&written, "nokit_hold", &far_below).unwrap_err()).contains("distance 2000"));
    }

    #[test]
    fn garbled_derates_not_read() {
        let text = write_derates(&written(), "nokit_hold", &derates()).unwrap();
        for (from, to) in [
            ("derate_type : \"late\"", "derate_type : \"early\""),
            ("variable_1 : \"path_depth\"", "variable_1 : \"input_net_transition\""),
            ("ocv_derate_group : \"epav_nokit_hold\"", "ocv_derate_group : \"epav_other\""),
            ("ocv_table_template (\"aocv_depth_9\")", "ocv_table_template (\"aocv_depth_8\")"),
        ] {
            let garbled = text.replacen(from, to, 1);
            assert_ne!(garbled, text, "{from}");
            assert!(read_derates(&garbled).is_err(), "{from}");
        }
        let factors = text.find("ocv_derate_factors").unwrap();
        let start = factors + text[factors..].find("values(\"").unwrap();
        let comma = start + text[start..].find(", ").unwrap();
        let fewer = format!("{}{}", &text[..comma], &text[comma + 1 + text[comma + 1..].find(',').unwrap()..]);
        assert!(read_derates(&fewer).is_err());
        let by_distance = write_derates(&written(), "nokit_hold", &distance_derates()).unwrap();
        for (from, to) in [("variable_2 : \"path_distance\"", "variable_2 : \"path_depth\""), ("variable_2 : \"path_distance\";", "")] {
            let garbled = by_distance.replacen(from, to, 1);
            assert_ne!(garbled, by_distance, "{from}");
            assert!(read_derates(&garbled).is_err(), "{from}");
        }
    }

    #[test]
    fn number_text() {
        assert_eq!(format_number(0.0), "0");
        assert_eq!(format_number(25.0), "25");
        assert_eq!(format_number(0.0230506), "0.0230506");
        assert_eq!(format_number(0.123456789012), "0.123456789");
        assert_eq!(format_number(-1.5e-5), "-1.5e-5");
        assert_eq!(format_number(1234567.0), "1.234567e6");
    }

    #[test]
    fn kit_header() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so the shipped tt Liberty header cannot be read");
        let path = std::path::Path::new(&root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let kit = shipped::read(&path).unwrap();
        let mut result = isolate();
        for pg_pin in &mut result.cell.pg_pins {
            pg_pin.name = if pg_pin.name == "PWR" { "VPWR" } else { "VGND" }.to_string();
            pg_pin.voltage_name = pg_pin.name.clone();
        }
        for pin in &mut result.cell.pins {
            pin.related_power_pin = "VPWR".to_string();
            pin.related_ground_pin = "VGND".to_string();
        }
        let text = write_library(&kit, "nokit_tt", &[result]).unwrap();
        let back = shipped::parse(&text).unwrap();
        assert_eq!(back.thresholds, kit.thresholds);
        assert_eq!(back.waveform, kit.waveform);
        assert_eq!(back.voltage_map, kit.voltage_map);
        let library = library(&text);
        let names: Vec<String> = library
            .iter_subgroups_of_type("lu_table_template")
            .map(|group| unquote(&group.name))
            .collect();
        assert_eq!(names, vec!["del_1_2_3", "driver_waveform_template"]);
    }
}
