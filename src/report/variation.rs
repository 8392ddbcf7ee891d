// ---------------------------------------------------------------------------
// report/variation.rs : the variation report in one place
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, ensure, Context, Result};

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

fn number(row: &BTreeMap<String, String>, name: &str) -> Result<f64> {
    let text = field(row, name)?;
    let value: f64 = text.parse().with_context(|| format!("'{text}' in column '{name}' is not a number"))?;
    ensure!(value.is_finite(), "'{text}' in column '{name}' is not finite");
    Ok(value)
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
    pub ring: &'a Runs,
    pub kit: &'a Shipped,
    pub written: &'a Shipped,
    pub written_text: &'a str,
    pub cells: &'a [String],
    pub unseen_depths: &'a [usize],
    pub median_limit_pct: f64,
    pub sigma_limit_ps: f64,
    pub derate_limit: f64,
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
/// factorial and die reports give in full.
pub fn render(inputs: &Inputs, folder: &Path, short: bool) -> Result<String> {
    let figures = ring_figures(inputs)?;
    let kinds = kinds(inputs)?;
    let mut text = String::from("# Epav variation report\n\n");
    let _ = writeln!(
        text,
        "Made by {}. It gathers the factorial of global and local variation, the die study, the depth derates, the ring oscillator \
         and the error of each kind of figure against its reference. Each gathered part names the run that made it.{}\n",
        inputs.run,
        if short { " This short copy leaves out the fits and plots that the factorial and die reports give in full." } else { "" }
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

    #[test]
    fn magnitudes_in_both_orders() {
        let figures = |values: &[f64]| values.iter().map(|&error| ErrorFigure { names: Vec::new(), error }).collect::<Vec<_>>();
        assert_eq!(median_magnitude(&figures(&[-3.0, 1.0, 2.0])), 2.0);
        assert_eq!(median_magnitude(&figures(&[2.0, 1.0, -3.0, 4.0])), 2.5);
        assert_eq!(largest_magnitude(&figures(&[-3.0, 1.0])), 3.0);
        assert_eq!(largest_magnitude(&figures(&[1.0, -3.0])), 3.0);
    }
}
