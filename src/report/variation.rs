// ---------------------------------------------------------------------------
// report/variation.rs : the variation report in one place
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::histogram::{self, csv_field, Histogram};
use super::ring::{self as compare, DerateRatio, StageDelay};
use crate::aocv::ring::{self, Runs, Summary, CYCLES, SETTLE_CYCLES};
use crate::kit::shipped::Shipped;
use crate::qa;

// ---------------------------------------------------------------------------
// Reports read back
// ---------------------------------------------------------------------------

/// A report's opening text, between its title and its first section.
pub fn opening(text: &str) -> Result<String> {
    let start = text.lines().position(|l| l.starts_with("# ")).ok_or_else(|| anyhow!("the report has no title"))?;
    let body: Vec<&str> = text.lines().skip(start + 1).take_while(|l| !l.starts_with("## ")).collect();
    let joined = body.join("\n").trim().to_string();
    ensure!(!joined.is_empty(), "the report has no opening text");
    Ok(joined)
}

/// The body of a report's section `## N. title`, up to the next section.
pub fn section(text: &str, title: &str) -> Result<String> {
    let mut lines = text.lines();
    let found = lines.by_ref().any(|l| {
        l.strip_prefix("## ")
            .and_then(|rest| rest.split_once(". "))
            .is_some_and(|(number, name)| number.chars().all(|c| c.is_ascii_digit()) && name.trim() == title)
    });
    ensure!(found, "the report has no section '{title}'");
    let body: Vec<&str> = lines.take_while(|l| !l.starts_with("## ")).collect();
    let joined = body.join("\n").trim().to_string();
    ensure!(!joined.is_empty(), "section '{title}' of the report is empty");
    Ok(joined)
}

fn cells(line: &str) -> Result<Vec<String>> {
    let inner = line.trim().strip_prefix('|').and_then(|l| l.strip_suffix('|')).ok_or_else(|| anyhow!("'{line}' is not a table row"))?;
    Ok(inner.split('|').map(|c| c.trim().to_string()).collect())
}

/// The rows of the first table in `text`, each by its column names.
pub fn rows(text: &str) -> Result<Vec<BTreeMap<String, String>>> {
    let mut lines = text.lines().skip_while(|l| !l.starts_with('|'));
    let header = cells(lines.next().ok_or_else(|| anyhow!("no table"))?)?;
    let rule = cells(lines.next().ok_or_else(|| anyhow!("the table has no rule under its header"))?)?;
    ensure!(rule.len() == header.len() && rule.iter().all(|c| c.chars().all(|ch| ch == '-' || ch == ':') && !c.is_empty()), "the table's second line is not a rule");
    let mut found = Vec::new();
    for line in lines.take_while(|l| l.starts_with('|')) {
        let values = cells(line)?;
        ensure!(values.len() == header.len(), "a table row has {} cells under {} columns: {line}", values.len(), header.len());
        found.push(header.iter().cloned().zip(values).collect());
    }
    ensure!(!found.is_empty(), "the table has no rows");
    Ok(found)
}

fn field<'a>(row: &'a BTreeMap<String, String>, name: &str) -> Result<&'a str> {
    row.get(name).map(String::as_str).ok_or_else(|| anyhow!("the table has no column '{name}'"))
}

fn parse_number(text: &str, name: &str) -> Result<f64> {
    let value: f64 = text.trim().parse().with_context(|| format!("'{text}' in column '{name}' is not a number"))?;
    ensure!(value.is_finite(), "'{text}' in column '{name}' is not finite");
    Ok(value)
}

fn number(row: &BTreeMap<String, String>, name: &str) -> Result<f64> {
    parse_number(field(row, name)?, name)
}

fn whole_number(row: &BTreeMap<String, String>, name: &str) -> Result<usize> {
    let text = field(row, name)?;
    text.parse().with_context(|| format!("'{text}' in column '{name}' is not a whole number"))
}

/// A figure written as `value ± error`.
fn with_error(row: &BTreeMap<String, String>, name: &str) -> Result<(f64, f64)> {
    let text = field(row, name)?;
    let (value, error) = text.split_once('±').ok_or_else(|| anyhow!("'{text}' in column '{name}' is not a value ± error"))?;
    Ok((parse_number(value, name)?, parse_number(error, name)?))
}

/// The factorial's run, from the table of its design section.
pub fn factorial_run(text: &str) -> Result<String> {
    let table = rows(&section(text, "Design")?)?;
    let item = |name: &str| -> Result<String> {
        let row = table.iter().find(|r| r.get("item").map(String::as_str) == Some(name)).ok_or_else(|| anyhow!("the design table has no item '{name}'"))?;
        Ok(field(row, "value")?.to_string())
    };
    Ok(format!(
        "Made by {} at {}, run seed {}, with {} replicates a design cell.",
        item("command")?,
        item("commit")?,
        item("run seed")?,
        item("replicates a design cell")?
    ))
}

/// A report's sections with their headings one level down, numbered under `number`.
fn nested(text: &str, number: usize, titles: &[&str]) -> Result<String> {
    let mut out = String::new();
    for (k, title) in titles.iter().enumerate() {
        let body = section(text, title)?;
        let body: Vec<String> = body.lines().map(|l| if l.starts_with("### ") { format!("#{l}") } else { l.to_string() }).collect();
        let _ = write!(out, "### {number}.{} {title}\n\n{}\n\n", k + 1, body.join("\n"));
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Error figures
// ---------------------------------------------------------------------------

/// One figure of an error kind, with the columns that name it.
#[derive(Clone, Debug, PartialEq)]
pub struct ErrorFigure {
    pub names: Vec<String>,
    pub error: f64,
}

/// (written - kit) / kit in percent at every kit point of the written NLDM tables.
pub fn nldm_errors(kit: &Shipped, written: &Shipped, cells: &[String]) -> Result<Vec<ErrorFigure>> {
    let points = qa::nldm_points(kit, written, cells)?;
    ensure!(!points.is_empty(), "no written NLDM table of the listed cells lies in the kit");
    points
        .into_iter()
        .map(|p| {
            let error = 100.0 * (p.written - p.kit) / p.kit;
            ensure!(error.is_finite(), "{} {} {}: kit {} against written {}", p.cell, p.arc, p.point, p.kit, p.written);
            Ok(ErrorFigure { names: vec![p.cell, p.arc, p.point, p.kit.to_string(), p.written.to_string()], error })
        })
        .collect()
}

/// Table sigma less the check's reference, ps, for every figure of the sigma check's report.
pub fn sigma_errors(check: &str) -> Result<Vec<ErrorFigure>> {
    let table = rows(&section(check, "Figures")?).context("the sigma check's figures")?;
    table
        .iter()
        .map(|row| {
            let names = ["cell", "arc", "edge", "figure", "slew", "load", "reference", "table"].iter().map(|n| field(row, n).map(str::to_string)).collect::<Result<Vec<_>>>()?;
            Ok(ErrorFigure { names, error: number(row, "table")? - number(row, "reference")? })
        })
        .collect()
}

/// Written late derate less the direct one at each unseen depth of the AOCV check's report.
pub fn derate_errors(check: &str, depths: &[usize]) -> Result<Vec<ErrorFigure>> {
    let table = rows(&section(check, "Derates")?).context("the AOCV check's derates")?;
    let mut found = Vec::new();
    for row in &table {
        let depth: usize = field(row, "depth")?.parse().with_context(|| format!("depth '{}'", field(row, "depth").unwrap_or("")))?;
        if !depths.contains(&depth) {
            continue;
        }
        let names = ["cell", "depth", "late written", "late direct"].iter().map(|n| field(row, n).map(str::to_string)).collect::<Result<Vec<_>>>()?;
        found.push(ErrorFigure { names, error: number(row, "late error")? });
    }
    for depth in depths {
        ensure!(table.iter().any(|r| field(r, "depth").ok() == Some(&depth.to_string())), "the AOCV check's report has no figure at depth {depth}");
    }
    Ok(found)
}

/// The NLDM errors run to -160% where the written delay at the slowest slew
/// and least load nears zero, so the bins leave out the farthest 1% each way.
pub const NLDM_TAIL_SHARE: f64 = 0.01;

/// One histogram of the report.
pub struct Kind {
    pub file: &'static str,
    pub title: &'static str,
    pub unit: &'static str,
    pub columns: &'static [&'static str],
    pub figures: Vec<ErrorFigure>,
    /// Bars of the gate, drawn where they fall on the axis.
    pub limits: Vec<f64>,
    pub digits: usize,
    /// Share of the figures at each end left out of the bins and counted apart.
    pub tail_share: f64,
    pub note: Option<&'static str>,
}

impl Kind {
    pub fn histogram(&self) -> Result<Histogram> {
        let values: Vec<f64> = self.figures.iter().map(|f| f.error).collect();
        histogram::histogram(&values, histogram::bin_count(values.len()), self.tail_share).with_context(|| self.title.to_string())
    }

    pub fn csv(&self) -> String {
        let mut text = self.columns.iter().map(|c| csv_field(c)).collect::<Vec<_>>().join(",") + ",error\n";
        for figure in &self.figures {
            let names: Vec<String> = figure.names.iter().map(|n| csv_field(n)).collect();
            let _ = writeln!(text, "{},{}", names.join(","), figure.error);
        }
        text
    }

    /// Writes the SVG and CSV into `folder` and returns the bins.
    pub fn write(&self, folder: &Path) -> Result<Histogram> {
        let found = self.histogram()?;
        std::fs::create_dir_all(folder)?;
        histogram::svg(&folder.join(format!("{}.svg", self.file)), self.title, self.unit, &found.bins, &self.limits)?;
        std::fs::write(folder.join(format!("{}.csv", self.file)), self.csv())?;
        Ok(found)
    }
}

fn median_magnitude(figures: &[ErrorFigure]) -> f64 {
    let mut values: Vec<f64> = figures.iter().map(|f| f.error.abs()).collect();
    values.sort_by(f64::total_cmp);
    let n = values.len();
    if n % 2 == 1 {
        values[n / 2]
    } else {
        0.5 * (values[n / 2 - 1] + values[n / 2])
    }
}

fn largest_magnitude(figures: &[ErrorFigure]) -> f64 {
    figures.iter().map(|f| f.error.abs()).fold(0.0, f64::max)
}

// ---------------------------------------------------------------------------
// Derates by distance
// ---------------------------------------------------------------------------

/// Depths at which the written derates by distance are given.
pub const DISTANCE_DEPTHS: [usize; 5] = [1, 3, 6, 8, 16];

/// Depth of the g_N/mean_N figure.
pub const RATIO_DEPTH: usize = 8;

/// One launching edge's fit g_N = g0 + N·g1 from the AOCV report, ps.
#[derive(Clone, Debug, PartialEq)]
pub struct ProcessSigmaFit {
    pub cell: String,
    pub edge: String,
    pub intercept: (f64, f64),
    pub slope: (f64, f64),
    pub chi_square: f64,
    pub scale: f64,
}

/// One process-only chain of the AOCV report, ps.
#[derive(Clone, Debug, PartialEq)]
pub struct ProcessChain {
    pub cell: String,
    pub depth: usize,
    pub edge: String,
    pub mean: f64,
    pub sigma: f64,
    pub spread: f64,
}

pub fn process_sigma_fits(aocv: &str) -> Result<Vec<ProcessSigmaFit>> {
    let table = rows(&section(aocv, "Process sigma on depth")?).context("the AOCV report's process sigma on depth")?;
    table
        .iter()
        .map(|row| {
            Ok(ProcessSigmaFit {
                cell: field(row, "cell")?.to_string(),
                edge: field(row, "edge")?.to_string(),
                intercept: with_error(row, "g0")?,
                slope: with_error(row, "g1")?,
                chi_square: number(row, "chi²")?,
                scale: number(row, "scale")?,
            })
        })
        .collect()
}

pub fn process_chains(aocv: &str) -> Result<Vec<ProcessChain>> {
    let table = rows(&section(aocv, "Process-only chains")?).context("the AOCV report's process-only chains")?;
    table
        .iter()
        .map(|row| {
            Ok(ProcessChain {
                cell: field(row, "cell")?.to_string(),
                depth: whole_number(row, "depth")?,
                edge: field(row, "edge")?.to_string(),
                mean: number(row, "mean")?,
                sigma: number(row, "g_N")?,
                spread: number(row, "spread")?,
            })
        })
        .collect()
}

/// Each fit with its measured chains at the fit depths, in depth order.
pub fn fitted_chains<'a>(fits: &'a [ProcessSigmaFit], chains: &'a [ProcessChain], fit_depths: &[usize]) -> Result<Vec<(&'a ProcessSigmaFit, Vec<&'a ProcessChain>)>> {
    let mut depths = fit_depths.to_vec();
    if !depths.contains(&RATIO_DEPTH) {
        depths.push(RATIO_DEPTH);
    }
    depths.sort_unstable();
    fits.iter()
        .map(|fit| {
            let found = depths
                .iter()
                .map(|&depth| {
                    chains
                        .iter()
                        .find(|c| c.cell == fit.cell && c.edge == fit.edge && c.depth == depth)
                        .ok_or_else(|| anyhow!("the AOCV report has no process-only chain of {} launching {} at depth {depth}", fit.cell, fit.edge))
                })
                .collect::<Result<Vec<_>>>()?;
            Ok((fit, found))
        })
        .collect()
}

/// Written early and late derates of one cell at one depth, at distance 0,
/// half the correlation length and twice it.
#[derive(Clone, Debug, PartialEq)]
pub struct DistanceRow {
    pub cell: String,
    pub depth: usize,
    pub early: [f64; 3],
    pub late: [f64; 3],
}

/// The written derates by distance, and the cells written by depth alone.
#[derive(Clone, Debug, PartialEq)]
pub struct DistanceDerates {
    pub distances: [f64; 3],
    pub rows: Vec<DistanceRow>,
    pub last_distance: f64,
    pub by_depth_alone: Vec<String>,
}

/// Early and late derate at a distance of the index, or past its last
/// distance, where the table holds its last column, and at a depth inside
/// the depth index, linear between its points as STA takes it.
fn written_at(derates: &crate::liberty::CellDerates, depth: f64, distance: f64) -> Result<(f64, f64)> {
    let last = derates.distances.len().checked_sub(1).ok_or_else(|| anyhow!("the derates are indexed by depth alone"))?;
    let column = if distance >= derates.distances[last] {
        last
    } else {
        derates.distances.iter().position(|&d| d == distance).ok_or_else(|| anyhow!("distance {distance} um is not in the written index {:?}", derates.distances))?
    };
    let depths = &derates.depths;
    let upper = depths.iter().position(|&d| d >= depth).ok_or_else(|| anyhow!("depth {depth} lies past the written index {depths:?}"))?;
    if depths[upper] == depth {
        return Ok((derates.early[upper][column], derates.late[upper][column]));
    }
    ensure!(upper > 0, "depth {depth} lies before the written index {depths:?}");
    let share = (depth - depths[upper - 1]) / (depths[upper] - depths[upper - 1]);
    let between = |rows: &Vec<Vec<f64>>| rows[upper - 1][column] + share * (rows[upper][column] - rows[upper - 1][column]);
    Ok((between(&derates.early), between(&derates.late)))
}

pub fn distance_derates(library_text: &str, correlation_length_um: f64) -> Result<DistanceDerates> {
    let distances = [0.0, 0.5 * correlation_length_um, 2.0 * correlation_length_um];
    let written = crate::liberty::read_derates(library_text).context("the written library's derates")?;
    let mut rows = Vec::new();
    let mut by_depth_alone = Vec::new();
    let mut last_distance: Option<f64> = None;
    for (cell, derates) in &written {
        let name = cell.trim_start_matches("sky130_fd_sc_hd__").to_string();
        let Some(&last) = derates.distances.last() else {
            by_depth_alone.push(name);
            continue;
        };

        // Past its last column a table holds that column, which is the
        // model's figure only where the column lies at or past Xcorr.
        ensure!(
            last >= correlation_length_um,
            "the derates of {cell} end at {last} um, short of the correlation length of {correlation_length_um} um"
        );
        ensure!(last_distance.is_none_or(|d| d == last), "the written distance indices end at {} um and {last} um", last_distance.unwrap_or(last));
        last_distance = Some(last);

        for depth in DISTANCE_DEPTHS {
            let mut row = DistanceRow { cell: name.clone(), depth, early: [0.0; 3], late: [0.0; 3] };
            for (k, &distance) in distances.iter().enumerate() {
                (row.early[k], row.late[k]) = written_at(derates, depth as f64, distance).with_context(|| format!("the written derates of {cell}"))?;
            }
            rows.push(row);
        }
    }
    let last_distance = last_distance.ok_or_else(|| anyhow!("no cell of the written library carries derates by distance"))?;
    Ok(DistanceDerates { distances, rows, last_distance, by_depth_alone })
}

/// One point of the distance check, its two rows as read.
#[derive(Clone, Debug, PartialEq)]
pub struct CheckPoint {
    pub derate: Vec<String>,
    pub variance: Vec<String>,
    pub passed: bool,
}

const CHECK_DERATE_COLUMNS: [&str; 12] =
    ["cell", "depth", "distance, um", "ρ", "late written", "late direct", "early written", "early direct", "error", "bar", "edge", "verdict"];
const CHECK_VARIANCE_COLUMNS: [&str; 9] = ["cell", "depth", "distance, um", "table", "direct", "bounds", "doubled", "halved", "verdict"];

/// The leading number of a cell such as `1.7766 (outside)`.
fn leading_number(row: &BTreeMap<String, String>, name: &str) -> Result<f64> {
    let text = field(row, name)?;
    parse_number(text.split_whitespace().next().unwrap_or(""), name)
}

/// The points of the distance check, from its derates and spatial variance.
pub fn check_points(check: &str) -> Result<Vec<CheckPoint>> {
    let derates = rows(&section(check, "Derates")?).context("the distance check's derates")?;
    let variances = rows(&section(check, "Spatial variance")?).context("the distance check's spatial variance")?;
    let place = |row: &BTreeMap<String, String>| -> Result<(String, usize, f64)> {
        Ok((field(row, "cell")?.to_string(), whole_number(row, "depth")?, number(row, "distance, um")?))
    };
    let copy = |row: &BTreeMap<String, String>, columns: &[&str]| columns.iter().map(|c| field(row, c).map(str::to_string)).collect::<Result<Vec<_>>>();

    for row in &variances {
        for name in ["table", "direct"] {
            number(row, name)?;
        }
        let bounds = field(row, "bounds")?;
        let (lower, upper) = bounds.split_once(" to ").ok_or_else(|| anyhow!("'{bounds}' in column 'bounds' is not a range"))?;
        ensure!(parse_number(lower, "bounds")? <= parse_number(upper, "bounds")?, "bounds '{bounds}' run backwards");
        leading_number(row, "doubled")?;
        leading_number(row, "halved")?;
    }

    let mut found = Vec::new();
    for row in &derates {
        let point = place(row)?;
        for name in ["ρ", "late written", "late direct", "early written", "early direct", "error", "bar"] {
            number(row, name)?;
        }
        let matching: Vec<_> = variances.iter().filter(|v| place(v).ok().as_ref() == Some(&point)).collect();
        let [variance] = matching.as_slice() else {
            bail!("the distance check gives {} spatial variance rows for {} at depth {} and {} um", matching.len(), point.0, point.1, point.2);
        };
        let passed = field(row, "verdict")? == "pass" && field(variance, "verdict")? == "pass";
        found.push(CheckPoint { derate: copy(row, &CHECK_DERATE_COLUMNS)?, variance: copy(variance, &CHECK_VARIANCE_COLUMNS)?, passed });
    }
    ensure!(variances.len() == found.len(), "the distance check gives {} spatial variance rows for {} points", variances.len(), found.len());
    Ok(found)
}

fn table_lines(header: &[&str], body: impl Iterator<Item = String>) -> String {
    let mut text = format!("| {} |\n|{}\n", header.join(" | "), "---|".repeat(header.len()));
    for line in body {
        text += &line;
        text += "\n";
    }
    text
}

/// The section on derates by distance. A short report leaves out the per-chain g_N.
pub fn distance_section(number: usize, aocv: &str, check: &str, library_text: &str, spec: &crate::spec::Aocv, short: bool) -> Result<String> {
    let length = spec.correlation_length_um;
    let baseline = spec.distance_baseline;
    let fits = process_sigma_fits(aocv)?;
    let chains = process_chains(aocv)?;
    let fitted = fitted_chains(&fits, &chains, &spec.fit_depths)?;
    let derates = distance_derates(library_text, length)?;
    let points = check_points(check)?;

    // model
    let mut text = String::new();
    let _ = writeln!(
        text,
        "A derate by distance adds to the local variance of a depth-N path the process variance that its two ends do not share. \
         The late derate at depth N and distance D is 1 + 3·sqrt(var_N + 2(1 − ρ(D))·g_N²)/mean_N and the early derate is 1 less the same term. \
         Here g_N is the process sigma of a depth-N chain, in which one die moves every stage alike, and ρ(D) is the correlation of the process terms \
         of two points D apart. It falls linearly from 1 at D = 0 to the baseline at the correlation length Xcorr and holds the baseline beyond, \
         so every derate is flat past Xcorr.\n"
    );
    let _ = writeln!(
        text,
        "The kit publishes no within-die correlation, so both figures of the model are assumptions of the specification and not kit data. They are given below.\n"
    );
    text += &table_lines(
        &["figure", "value"],
        [format!("| correlation length Xcorr | {length} um |"), format!("| baseline ρ past Xcorr | {baseline} |")].into_iter(),
    );

    // process sigma
    let ratio = format!("g_{RATIO_DEPTH}/mean_{RATIO_DEPTH}");
    let _ = writeln!(
        text,
        "\n### {number}.1 Process sigma on depth\n\n\
         The table below gives each launching edge's weighted fit g_N = g0 + N·g1 with its standard errors, from the AOCV report's process-only chains. \
         The errors are scaled by the reduced chi-square where that exceeds 1. The last column is the measured g_N over the mean of the depth-{RATIO_DEPTH} chain.\n"
    );
    text += &table_lines(
        &["cell", "edge", "g0, ps", "g1, ps", "chi²", "scale", &ratio],
        fitted.iter().map(|(fit, found)| {
            let deepest = found.iter().find(|c| c.depth == RATIO_DEPTH).expect("fitted_chains holds the ratio depth");
            format!(
                "| {} | {} | {:.4} ± {:.4} | {:.4} ± {:.4} | {:.2} | {:.2} | {:.4} |",
                fit.cell, fit.edge, fit.intercept.0, fit.intercept.1, fit.slope.0, fit.slope.1, fit.chi_square, fit.scale, deepest.sigma / deepest.mean
            )
        }),
    );
    if !short {
        let _ = writeln!(text, "\nThe table below gives g_N of each process-only chain as measured, with its spread, beside the fit's g0 + N·g1.\n");
        text += &table_lines(
            &["cell", "depth", "edge", "mean, ps", "g_N, ps", "fit, ps", "g_N/mean_N"],
            fitted.iter().flat_map(|(fit, found)| {
                found.iter().map(move |chain| {
                    let line = fit.intercept.0 + chain.depth as f64 * fit.slope.0;
                    format!(
                        "| {} | {} | {} | {:.3} | {:.4} ± {:.4} | {:.4} | {:.4} |",
                        chain.cell, chain.depth, chain.edge, chain.mean, chain.sigma, chain.spread, line, chain.sigma / chain.mean
                    )
                })
            }),
        );
    }

    // derates at half and twice Xcorr
    let [near, half, twice] = derates.distances;
    let _ = write!(
        text,
        "\n### {number}.2 Derates at half and twice Xcorr\n\n\
         The table below gives each cell's written derates at {near} um, at half Xcorr ({half} um, ρ = {}) and at twice Xcorr ({twice} um, ρ = {}), \
         interpolated as STA takes them. Past its last distance, {} um, a table holds its last column, so the figures at {twice} um are that column's. \
         This is the model's own figure, because ρ stays at the baseline past Xcorr.",
        spec.correlation(half),
        spec.correlation(twice),
        derates.last_distance
    );
    if !derates.by_depth_alone.is_empty() {
        let _ = write!(text, " The library gives derates by depth alone for {}, which the table leaves out.", derates.by_depth_alone.join(", "));
    }
    text += "\n\n";
    let heading: Vec<String> = ["late", "early"].iter().flat_map(|side| derates.distances.iter().map(move |d| format!("{side}, {d} um"))).collect();
    let mut header = vec!["cell", "depth"];
    header.extend(heading.iter().map(String::as_str));
    text += &table_lines(
        &header,
        derates.rows.iter().map(|row| {
            let values: Vec<String> = row.late.iter().chain(row.early.iter()).map(|v| format!("{v:.4}")).collect();
            format!("| {} | {} | {} |", row.cell, row.depth, values.join(" | "))
        }),
    );

    // check
    let passed = points.iter().filter(|p| p.passed).count();
    let lead = opening(check).context("the distance check's report")?;
    let lead = lead.split("\n\n").next().unwrap_or_default();
    let _ = writeln!(
        text,
        "\n### {number}.3 Against the check\n\n{lead}\n\n\
         {passed} of {} points pass, a point passing where both its derate and its spatial variance pass. \
         The table below gives the written derates at each point against the direct ones.\n",
        points.len()
    );
    text += &table_lines(&CHECK_DERATE_COLUMNS, points.iter().map(|p| format!("| {} |", p.derate.join(" | "))));
    let _ = writeln!(text, "\nThe table below gives the spatial variance in ps² that the written table implies, the check's regressed variance with its bounds, and the planted copies.\n");
    text += &table_lines(&CHECK_VARIANCE_COLUMNS, points.iter().map(|p| format!("| {} |", p.variance.join(" | "))));
    Ok(text)
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// Everything the report is made from.
pub struct Inputs<'a> {
    pub run: String,
    pub factorial: &'a str,
    pub dies: &'a str,
    pub aocv: &'a str,
    pub aocv_check: &'a str,
    pub sigma_check: &'a str,
    pub distance_check: &'a str,
    pub ring: &'a Runs,
    pub kit: &'a Shipped,
    pub written: &'a Shipped,
    pub written_text: &'a str,
    pub cells: &'a [String],
    pub unseen_depths: &'a [usize],
    pub median_limit_pct: f64,
    pub sigma_limit_ps: f64,
    pub derate_limit: f64,
    pub derate_spec: &'a crate::spec::Aocv,
}

/// The ring's figures and both comparisons.
pub struct RingFigures {
    pub summaries: Vec<Summary>,
    pub stage: StageDelay,
    pub derate: DerateRatio,
}

pub fn ring_figures(inputs: &Inputs) -> Result<RingFigures> {
    let summaries = inputs.ring.periods.iter().map(|(condition, periods)| ring::summary(*condition, periods)).collect::<Result<Vec<_>>>()?;
    let stage = compare::stage_delay(inputs.written, inputs.ring).context("the ring's stage delay against the written library")?;
    let derate = compare::derate_ratio(inputs.written_text, inputs.ring, &summaries).context("the ring's spread against the written derates")?;
    Ok(RingFigures { summaries, stage, derate })
}

pub fn kinds(inputs: &Inputs) -> Result<Vec<Kind>> {
    let sigma = inputs.sigma_limit_ps;
    let derate = inputs.derate_limit;
    Ok(vec![
        Kind {
            file: "nldm-error",
            title: "NLDM against the kit's tables",
            unit: "(written - kit) / kit in percent",
            columns: &["cell", "arc", "point", "kit", "written"],
            figures: nldm_errors(inputs.kit, inputs.written, inputs.cells)?,
            limits: Vec::new(),
            digits: 2,
            tail_share: NLDM_TAIL_SHARE,
            note: None,
        },
        Kind {
            file: "sigma-error",
            title: "Sigma at unseen points against the check",
            unit: "table - reference in ps",
            columns: &["cell", "arc", "edge", "figure", "slew", "load", "reference", "table"],
            figures: sigma_errors(inputs.sigma_check)?,
            limits: vec![-sigma, sigma],
            digits: 3,
            tail_share: 0.0,
            note: None,
        },
        Kind {
            file: "derate-error",
            title: "Late derates at unseen depths against the check",
            unit: "written - direct late derate",
            columns: &["cell", "depth", "late written", "late direct"],
            figures: derate_errors(inputs.aocv_check, inputs.unseen_depths)?,
            limits: vec![-derate, derate],
            digits: 4,
            tail_share: 0.0,
            note: Some("The early derate's error is the late one's with its sign turned, because both are 1 ± 3σ/mean of the same edge."),
        },
    ])
}

fn ring_section(inputs: &Inputs, figures: &RingFigures) -> String {
    let runs = inputs.ring;
    let mut text = String::new();
    let _ = writeln!(
        text,
        "A ring of {} stages of {} runs with KAPWR and VPWR on the supply, started from alternate levels. \
         The period is measured at node r0 over cycles {} to {} after {} settling cycle, each cycle held to their mean within {}%, and stage 1's delays and output transitions are averaged over the same cycles. \
         Each condition takes {} samples on seeds of its own, with the switches of the factorial's design cells; global samples take one die a deck.\n",
        runs.stages,
        runs.cell,
        SETTLE_CYCLES + 1,
        SETTLE_CYCLES + CYCLES,
        SETTLE_CYCLES,
        100.0 * ring::SETTLED_SHARE,
        runs.periods.first().map_or(0, |p| p.1.len())
    );

    let _ = writeln!(text, "The table below gives the period under each condition with 95% intervals. The interval of 3σ/mean takes the mean as exact.\n");
    let _ = writeln!(text, "| condition | samples | period, ps | frequency, GHz | sigma, ps | 3σ/mean |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let nominal = runs.nominal.period * 1e12;
    let _ = writeln!(text, "| nominal | 1 | {nominal:.3} | {:.4} | - | - |", 1e3 / nominal);
    for summary in &figures.summaries {
        let s = &summary.spread;
        let _ = writeln!(
            text,
            "| {} | {} | {:.3} ({:.3} to {:.3}) | {:.4} ({:.4} to {:.4}) | {:.3} ({:.3} to {:.3}) | {:.4} ({:.4} to {:.4}) |",
            summary.condition.name(),
            s.count,
            s.mean,
            s.mean_lower,
            s.mean_upper,
            summary.frequency.1,
            summary.frequency.0,
            summary.frequency.2,
            s.sigma,
            s.sigma_lower,
            s.sigma_upper,
            summary.ratio.1,
            summary.ratio.0,
            summary.ratio.2
        );
    }

    let sigma = |condition: ring::Condition| figures.summaries.iter().find(|s| s.condition == condition).map(|s| s.spread);
    if let (Some(local), Some(global), Some(both)) = (sigma(ring::Condition::Local), sigma(ring::Condition::Global), sigma(ring::Condition::Both)) {
        let added = local.sigma.hypot(global.sigma);
        let verdict = if (both.sigma_lower..=both.sigma_upper).contains(&added) { "inside" } else { "outside" };
        let _ = writeln!(
            text,
            "\nThe local and global sigmas added in quadrature give {added:.3} ps, {verdict} the interval of the sigma under both ({:.3} to {:.3} ps).",
            both.sigma_lower, both.sigma_upper
        );
    }

    let stage = &figures.stage;
    let _ = writeln!(
        text,
        "\nThe nominal ring's mean stage delay T/(2N) is compared below with the written tables, interpolated as OpenSTA does, \
         at the ring's own input transition (the previous stage's output 20-80% time over the slew derate) and one stage's input load \
         (the written rise or fall capacitance of the next stage's input). Delays and transitions are in ps, slews in ns and loads in pF.\n"
    );
    let _ = writeln!(text, "| figure | slew | load | ring | written tables | tables - ring |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let row = |text: &mut String, name: &str, slew: String, load: String, ring: f64, table: f64| {
        let _ = writeln!(text, "| {name} | {slew} | {load} | {ring:.3} | {table:.3} | {:+.3} ({:+.1}%) |", table - ring, 100.0 * (table - ring) / ring);
    };
    row(&mut text, "stage delay, T/(2N) against (cell_rise + cell_fall) / 2", "-".into(), "-".into(), stage.ring, stage.table);
    for (name, edge) in [("rise", &stage.rise), ("fall", &stage.fall)] {
        let (slew, load) = (format!("{:.6}", edge.slew), format!("{:.6}", edge.load));
        row(&mut text, &format!("cell_{name}"), slew.clone(), load.clone(), edge.ring_delay, edge.table_delay);
        row(&mut text, &format!("{name}_transition"), slew, load, edge.ring_transition, edge.table_transition);
    }
    let direction = if stage.error_pct() >= 0.0 { "above" } else { "below" };
    let _ = writeln!(
        text,
        "\nThe written tables put the stage delay {:.1}% {direction} the ring's. In the ring each stage is driven by the previous stage's own edge rather than the library's driver waveform, \
         and its load is the next stage's gate, whose charge moves with its own switching; the tables take that load as the written pin capacitance.\n",
        stage.error_pct().abs()
    );

    let derate = &figures.derate;
    let local = &derate.ring;
    let _ = writeln!(text, "The ring's period under local variation is compared below with the written late derate at depth 2N, less 1.\n");
    let _ = writeln!(text, "| depth | derate_late − 1 | ring 3σ/mean, local | difference | inside the ring's interval |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    let _ = writeln!(
        text,
        "| {} | {:.4} | {:.4} ({:.4} to {:.4}) | {:+.4} | {} |",
        derate.depth,
        derate.late - 1.0,
        local.ratio.1,
        local.ratio.0,
        local.ratio.2,
        derate.difference(),
        if derate.inside() { "yes" } else { "no" }
    );
    let verdict = if derate.inside() { "lies inside" } else { "lies outside" };
    let _ = writeln!(
        text,
        "\nThe derate {verdict} the 95% interval of the ring's 3σ/mean. A ring period sums 2N stage edges, as a chain of depth 2N does, \
         but each stage carries two of them, its rising and its falling output, which draw on different devices.\n"
    );
    text
}

/// Where each kind's figures come from, with the sigma check's run.
fn references(inputs: &Inputs) -> Result<String> {
    let table = rows(&section(inputs.sigma_check, "Run")?).context("the sigma check's run")?;
    let item = |name: &str| -> Result<String> {
        let row = table.iter().find(|r| r.get("item").map(String::as_str) == Some(name)).ok_or_else(|| anyhow!("the sigma check's run has no item '{name}'"))?;
        Ok(field(row, "value")?.to_string())
    };
    Ok(format!(
        "Each histogram counts the figures of one kind by their error against its reference. The NLDM figures compare the written library \
         that this report reads with the kit's tables. The sigma figures are those of the sigma check at unseen points ({} samples a cell on check seed {}), \
         and the derate figures those of the AOCV check named in section 3.2, each read back from its report.",
        item("samples a cell")?,
        item("check seed")?
    ))
}

fn histogram_section(kind: &Kind, found: &Histogram, number: usize, median_limit_pct: f64) -> String {
    let mut text = format!("### 5.{number} {}\n\n", kind.title);
    let count = kind.figures.len();
    let _ = write!(
        text,
        "The error is {}. Its magnitude over the {count} figures has a median of {:.prec$} and a largest value of {:.prec$}.",
        kind.unit,
        median_magnitude(&kind.figures),
        largest_magnitude(&kind.figures),
        prec = kind.digits
    );
    if kind.limits.is_empty() {
        let _ = write!(text, " The kit median limit of {median_limit_pct}% applies to the median, and no limit applies to a single point.");
    } else {
        let bar = kind.limits.iter().copied().fold(0.0, f64::max);
        let outside = kind.figures.iter().filter(|f| f.error.abs() > bar).count();
        let _ = write!(text, " Figures beyond the gate of ±{bar}, drawn in red: {outside}.");
    }
    if let Some(note) = kind.note {
        let _ = write!(text, " {note}");
    }
    if found.below + found.above > 0 {
        let _ = write!(text, " The bins leave out {:.0}% of the figures at each end, and the table counts them apart.", 100.0 * kind.tail_share);
    }
    let _ = writeln!(text, " The bins are given below, and each figure is in `variation/{}.csv`.\n", kind.file);
    let _ = writeln!(text, "![{}](variation/{}.svg)\n", kind.title, kind.file);
    text + &histogram::table(found, kind.digits) + "\n"
}

/// The report. A short report leaves out the fits and plots that the
/// factorial and die reports give in full, and the per-chain g_N.
pub fn render(inputs: &Inputs, folder: &Path, short: bool) -> Result<String> {
    let figures = ring_figures(inputs)?;
    let kinds = kinds(inputs)?;
    let mut text = String::from("# Epav variation report\n\n");
    let _ = writeln!(
        text,
        "Made by {}. It gathers the factorial of global and local variation, the die study, the depth derates, the ring oscillator, \
         the error of each kind of figure against its reference and the derates by distance. Each gathered part names the run that made it.{}\n",
        inputs.run,
        if short { " This short copy leaves out the fits and plots that the factorial and die reports give in full, and the g_N of each process-only chain." } else { "" }
    );

    let _ = writeln!(text, "## 1. Global and local variation\n\n{}\n", factorial_run(inputs.factorial).context("the factorial report")?);
    let factorial: &[&str] = if short { &["Summary", "What the split shows"] } else { &["Summary", "What the split shows", "Fits"] };
    text += &nested(inputs.factorial, 1, factorial).context("the factorial report")?;

    let _ = writeln!(text, "## 2. Pooled versus individual dies\n\n{}\n", opening(inputs.dies).context("the die report")?);
    let dies: &[&str] = if short { &["Figures", "What the figures show"] } else { &["Figures", "What the figures show", "Fits of delay on depth", "Plots"] };
    text += &nested(inputs.dies, 2, dies).context("the die report")?;

    let _ = writeln!(text, "## 3. Depth derates\n\n{}\n", opening(inputs.aocv).context("the AOCV report")?);
    text += &nested(inputs.aocv, 3, &["Derates"]).context("the AOCV report")?;
    let check = section(inputs.aocv_check, "Derates").context("the AOCV check's report")?;
    let _ = writeln!(text, "### 3.2 Against the check\n\n{}\n\n{check}\n", opening(inputs.aocv_check).context("the AOCV check's report")?);

    let _ = writeln!(text, "## 4. Ring oscillator\n\n{}", ring_section(inputs, &figures));

    let _ = writeln!(text, "## 5. Error histograms\n\n{}\n", references(inputs)?);
    for (number, kind) in kinds.iter().enumerate() {
        let found = kind.write(&folder.join("variation"))?;
        text += &histogram_section(kind, &found, number + 1, inputs.median_limit_pct);
    }

    let distance = distance_section(6, inputs.aocv, inputs.distance_check, inputs.written_text, inputs.derate_spec, short)?;
    let _ = writeln!(text, "## 6. Distance\n\n{distance}");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = "<!-- a comment -->\n\n# Title\n\nMade by a run.\n\n## 1. Derates\n\nThe table.\n\n| cell | depth | late written | late direct | late error |\n|---|---|---|---|---|\n| a | 1 | 1.1 | 1.1 | +0.0010 |\n| a | 3 | 1.06 | 1.07 | -0.0100 |\n| a | 6 | 1.04 | 1.04 | +0.0003 |\n\n### a sub\n\ntext\n\n## 2. Chains\n\nmore\n";

    #[test]
    fn sections_and_tables() {
        assert_eq!(opening(REPORT).unwrap(), "Made by a run.");
        let derates = section(REPORT, "Derates").unwrap();
        assert!(derates.starts_with("The table.") && derates.ends_with("text"));
        assert!(section(REPORT, "Chains").unwrap() == "more");
        assert!(section(REPORT, "Fits").is_err());
        let table = rows(&derates).unwrap();
        assert_eq!(table.len(), 3);
        assert_eq!(table[1]["late error"], "-0.0100");
        let text = nested(REPORT, 3, &["Derates", "Chains"]).unwrap();
        assert!(text.contains("### 3.1 Derates") && text.contains("#### a sub") && text.contains("### 3.2 Chains"), "{text}");
    }

    #[test]
    fn factorial_run_from_its_design() {
        let report = "# Factorial\n\nGenerated.\n\n## 1. Design\n\nThe run is given below.\n\n| item | value |\n|---|---|\n| command | `epav factorial --monte-carlo ci` |\n| commit | abc1234 |\n| run seed | 1 |\n| replicates a design cell | 50 |\n\n## 2. Summary\n";
        assert_eq!(factorial_run(report).unwrap(), "Made by `epav factorial --monte-carlo ci` at abc1234, run seed 1, with 50 replicates a design cell.");
        assert!(factorial_run(&report.replace("| run seed | 1 |\n", "")).unwrap_err().to_string().contains("run seed"));
    }

    #[test]
    fn derate_errors_at_unseen_depths() {
        let found = derate_errors(REPORT, &[3, 6]).unwrap();
        assert_eq!(found.iter().map(|f| f.error).collect::<Vec<_>>(), [-0.01, 0.0003]);
        assert!(derate_errors(REPORT, &[3, 5]).unwrap_err().to_string().contains("depth 5"));
        assert!(derate_errors(&REPORT.replace("+0.0003", "n/a"), &[3, 6]).is_err());
        assert!(derate_errors(&REPORT.replace("| a | 6 | 1.04 | 1.04 | +0.0003 |", "| a | 6 | 1.04 | 1.04 |"), &[3, 6]).is_err());
        assert!(derate_errors(&REPORT.replace("## 1. Derates", "## 1. Depths"), &[3, 6]).is_err());
    }

    #[test]
    fn sigma_errors_from_the_figures() {
        let check = "# Check\n\nrun\n\n## 2. Figures\n\n| cell | arc | edge | figure | slew | load | reference | spread | plain | plain interval | table | error | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n| c | A->Y/combinational | rise | delay | 0.1 | 0.01 | 13.021 | 0.014 | 13.0 | 11 to 14 | 13.030 | 0.009 | pass |\n| c | A->Y/combinational | fall | delay | 0.1 | 0.01 | 61.219 | 0.1 | 60 | 50 to 69 | 60.956 | 0.262 | pass |\n";
        let found = sigma_errors(check).unwrap();
        assert!((found[0].error - 0.009).abs() < 1e-9 && (found[1].error + 0.263).abs() < 1e-9);
        assert!(sigma_errors(&check.replace("60.956", "")).is_err());
        assert!(sigma_errors("# Check\n\nrun\n").is_err());
    }

    const LIBRARY: &str = include_str!("../../tests/cases/report_distance.lib");

    const AOCV: &str = "# AOCV\n\nMade by a run.\n\n## 4. Process-only chains\n\nThe table.\n\n\
        | cell | depth | edge | samples | regressors | mean | g_N | spread | plain | R² |\n|---|---|---|---|---|---|---|---|---|---|\n\
        | nokit_inv | 1 | rise | 50 | 2 | 25.000 | 0.2600 | 0.0040 | 0.2500 | 0.9900 |\n\
        | nokit_inv | 2 | rise | 50 | 2 | 50.000 | 0.5100 | 0.0060 | 0.5000 | 0.9910 |\n\
        | nokit_inv | 4 | rise | 50 | 2 | 100.000 | 1.0200 | 0.0110 | 1.0000 | 0.9920 |\n\
        | nokit_inv | 8 | rise | 50 | 2 | 200.000 | 2.0000 | 0.0200 | 2.1000 | 0.9930 |\n\
        | nokit_inv | 1 | fall | 50 | 2 | 24.000 | 0.2300 | 0.0030 | 0.2200 | 0.9800 |\n\
        | nokit_inv | 2 | fall | 50 | 2 | 48.000 | 0.4700 | 0.0050 | 0.4600 | 0.9810 |\n\
        | nokit_inv | 4 | fall | 50 | 2 | 96.000 | 0.9300 | 0.0090 | 0.9400 | 0.9820 |\n\
        | nokit_inv | 8 | fall | 50 | 2 | 192.000 | 1.8500 | 0.0170 | 1.8000 | 0.9830 |\n\n\
        ## 5. Process sigma on depth\n\nThe fits.\n\n\
        | cell | edge | g0 | g1 | chi² | scale | terms |\n|---|---|---|---|---|---|---|\n\
        | nokit_inv | rise | 0.0120 ± 0.0030 | 0.2490 ± 0.0020 | 1.10 | 1.05 | sw_polycd |\n\
        | nokit_inv | fall | -0.0050 ± 0.0020 | 0.2320 ± 0.0010 | 0.80 | 1.00 | sw_polycd |\n\n## 6. Derates by distance\n\nmore\n";

    const CHECK: &str = "# Distance check\n\nMade by a check run.\n\n1 of 2 points pass.\n\n## 1. Derates\n\nThe derates.\n\n\
        | cell | depth | distance, um | ρ | late written | late direct | early written | early direct | error | bar | edge | verdict |\n\
        |---|---|---|---|---|---|---|---|---|---|---|---|\n\
        | nokit_inv | 3 | 750 | 0.8125 | 1.0721 | 1.0732 | 0.9279 | 0.9268 | 0.0011 | 0.02 | rise | pass |\n\
        | nokit_inv | 6 | 1750 | 0.5625 | 1.0674 | 1.0686 | 0.9326 | 0.9314 | 0.0012 | 0.02 | fall | pass |\n\n\
        ## 2. Spatial variance\n\nThe variances.\n\n\
        | cell | depth | distance, um | table | direct | bounds | doubled | halved | verdict |\n|---|---|---|---|---|---|---|---|---|\n\
        | nokit_inv | 3 | 750 | 0.8917 | 0.8731 | 0.8129 to 0.9334 | 1.7766 (outside) | 0.4470 (outside) | pass |\n\
        | nokit_inv | 6 | 1750 | 8.7287 | 9.9733 | 9.1155 to 10.2310 | 17.4436 (outside) | 4.3682 (outside) | miss |\n\n## 3. Chains\n\nmore\n";

    fn derate_spec() -> crate::spec::Aocv {
        crate::spec::Aocv {
            fit_depths: vec![1, 2, 4, 8],
            unseen_depths: vec![3, 6],
            error: 0.02,
            check_samples: 100,
            distances_um: vec![0.0, 500.0, 1000.0, 2000.0],
            unseen_points: vec![(3, 750.0), (6, 1750.0)],
            correlation_length_um: 2000.0,
            distance_baseline: 0.5,
        }
    }

    #[test]
    fn distance_section_from_made_up_reports() {
        let spec = derate_spec();
        let text = distance_section(6, AOCV, CHECK, LIBRARY, &spec, false).unwrap();

        // model
        assert!(text.contains("| correlation length Xcorr | 2000 um |") && text.contains("| baseline ρ past Xcorr | 0.5 |"), "{text}");

        // process sigma, the ratio at depth 8 from the measured chain
        assert!(text.contains("| nokit_inv | rise | 0.0120 ± 0.0030 | 0.2490 ± 0.0020 | 1.10 | 1.05 | 0.0100 |"), "{text}");
        assert!(text.contains("| nokit_inv | fall | -0.0050 ± 0.0020 | 0.2320 ± 0.0010 | 0.80 | 1.00 | 0.0096 |"), "{text}");
        assert!(text.contains("| nokit_inv | 4 | rise | 100.000 | 1.0200 ± 0.0110 | 1.0080 | 0.0102 |"), "{text}");

        // derates at 0, 1000 and 4000 um, depth 3 halfway between the rows of 2 and 4
        assert!(text.contains("at half Xcorr (1000 um, ρ = 0.75) and at twice Xcorr (4000 um, ρ = 0.5)"), "{text}");
        assert!(text.contains("| late, 0 um | late, 1000 um | late, 4000 um | early, 0 um | early, 1000 um | early, 4000 um |"), "{text}");
        assert!(text.contains("| nokit_inv | 3 | 1.0675 | 1.0764 | 1.0849 | 0.9328 | 0.9238 | 0.9152 |"), "{text}");
        assert!(text.contains("| nokit_inv | 16 | 1.0190 | 1.0280 | 1.0351 | 0.9812 | 0.9718 | 0.9646 |"), "{text}");
        assert!(text.contains("depth alone for nokit_buf"), "{text}");
        assert!(!text.contains("| nokit_buf |"), "{text}");

        // check
        assert!(text.contains("Made by a check run.\n\n1 of 2 points pass,"), "{text}");
        assert!(text.contains("| nokit_inv | 6 | 1750 | 0.5625 | 1.0674 | 1.0686 | 0.9326 | 0.9314 | 0.0012 | 0.02 | fall | pass |"), "{text}");
        assert!(text.contains("| nokit_inv | 6 | 1750 | 8.7287 | 9.9733 | 9.1155 to 10.2310 | 17.4436 (outside) | 4.3682 (outside) | miss |"), "{text}");

        // the short copy leaves out the chains alone
        let short = distance_section(6, AOCV, CHECK, LIBRARY, &spec, true).unwrap();
        assert!(!short.contains("| nokit_inv | 4 | rise |") && short.contains("| nokit_inv | rise | 0.0120 ± 0.0030 |") && short.contains("1 of 2 points pass"), "{short}");
    }

    #[test]
    fn distance_section_fails_on_a_missing_or_garbled_input() {
        let spec = derate_spec();
        let fails = |aocv: &str, check: &str, library: &str| distance_section(6, aocv, check, library, &spec, false).unwrap_err().to_string();

        // missing sections
        assert!(fails(&AOCV.replace("## 5. Process sigma on depth", "## 5. Sigma"), CHECK, LIBRARY).contains("Process sigma on depth"));
        assert!(fails(&AOCV.replace("## 4. Process-only chains", "## 4. Chains"), CHECK, LIBRARY).contains("Process-only chains"));
        assert!(fails(AOCV, &CHECK.replace("## 2. Spatial variance", "## 2. Variance"), LIBRARY).contains("Spatial variance"));
        assert!(distance_section(6, AOCV, CHECK, &LIBRARY.replace("\"path_distance\"", "\"path_depth\""), &spec, false).is_err());

        // missing columns
        assert!(fails(&AOCV.replace("| chi² | scale | terms |\n|---|---|---|---|---|---|---|", "| chi² | terms | more |\n|---|---|---|---|---|---|---|"), CHECK, LIBRARY).contains("'scale'"));
        assert!(fails(AOCV, &CHECK.replace("| late direct |", "| late check |"), LIBRARY).contains("'late direct'"));

        // garbled numbers
        assert!(fails(&AOCV.replace("0.2490 ± 0.0020", "0.2490 ± n/a"), CHECK, LIBRARY).contains("'g1'"));
        assert!(fails(&AOCV.replace("| 200.000 | 2.0000 |", "| 200.000 | 2.0O00 |"), CHECK, LIBRARY).contains("'g_N'"));
        assert!(fails(AOCV, &CHECK.replace("0.8129 to 0.9334", "0.8129 - 0.9334"), LIBRARY).contains("'bounds'"));
        assert!(fails(AOCV, &CHECK.replace("17.4436 (outside)", "(outside)"), LIBRARY).contains("'doubled'"));

        // a fit depth without its chain, a point without its variance
        assert!(fails(&AOCV.replace("| nokit_inv | 8 | fall |", "| nokit_inv | 16 | fall |"), CHECK, LIBRARY).contains("fall at depth 8"));
        assert!(fails(AOCV, &CHECK.replace("| nokit_inv | 6 | 1750 | 8.7287", "| nokit_inv | 6 | 1500 | 8.7287"), LIBRARY).contains("0 spatial variance rows"));

        // a library without derates by distance, or with a table ending short of Xcorr
        let alone = LIBRARY.replace("cell (\"nokit_inv\")", "cell (\"nokit_other\")").replace("ocv_derate_group : \"nokit_inv_derates\";", "");
        assert!(fails(AOCV, CHECK, &alone).contains("no cell of the written library"));
        let short = LIBRARY.replace("index_2(\"0, 500, 1000, 2000\")", "index_2(\"0, 500, 1000, 1900\")");
        assert!(fails(AOCV, CHECK, &short).contains("short of the correlation length"));
    }

    #[test]
    fn derate_at_twice_xcorr_is_the_last_column() {
        let written = crate::liberty::read_derates(LIBRARY).unwrap();
        let table = &written["nokit_inv"];
        let found = distance_derates(LIBRARY, 2000.0).unwrap();
        assert_eq!(found.distances, [0.0, 1000.0, 4000.0]);
        assert_eq!(found.last_distance, 2000.0);
        for row in &found.rows {
            let Some(k) = table.depths.iter().position(|&d| d == row.depth as f64) else { continue };
            assert_eq!(row.late[2], *table.late[k].last().unwrap(), "depth {}", row.depth);
            assert_eq!(row.early[2], *table.early[k].last().unwrap(), "depth {}", row.depth);
            assert_eq!(row.late[0], table.late[k][0]);
        }
        assert_eq!(found.rows.iter().filter(|r| table.depths.contains(&(r.depth as f64))).count(), 3);
    }

    #[test]
    fn derate_at_half_xcorr_by_hand() {
        // depth 8: mean 200 ps, local variance 4 ps², g_8 2 ps, and at 1000 um
        // ρ = 1 - 0.5·1000/2000 = 0.75, so 1 + 3·sqrt(4 + 2·0.25·4)/200
        let spec = derate_spec();
        let rho = spec.correlation(1000.0);
        assert_eq!(rho, 0.75);
        let term = 3.0 * (4.0 + 2.0 * (1.0 - rho) * 2.0 * 2.0_f64).sqrt() / 200.0;
        assert!((term - 0.036742346).abs() < 1e-9);
        let found = distance_derates(LIBRARY, spec.correlation_length_um).unwrap();
        let row = found.rows.iter().find(|r| r.cell == "nokit_inv" && r.depth == 8).unwrap();
        assert!((row.late[1] - (1.0 + term)).abs() < 1e-7, "{row:?}");
        assert!((row.early[1] - (1.0 - term)).abs() < 1e-7, "{row:?}");
    }

    #[test]
    fn magnitudes_in_both_orders() {
        let figures = |values: &[f64]| values.iter().map(|&error| ErrorFigure { names: Vec::new(), error }).collect::<Vec<_>>();
        assert_eq!(median_magnitude(&figures(&[-3.0, 1.0, 2.0])), 2.0);
        assert_eq!(median_magnitude(&figures(&[2.0, 1.0, -3.0, 4.0])), 2.5);
        assert_eq!(largest_magnitude(&figures(&[-3.0, 1.0])), 3.0);
        assert_eq!(largest_magnitude(&figures(&[1.0, -3.0])), 3.0);
    }
}
