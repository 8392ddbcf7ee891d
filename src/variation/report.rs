// ---------------------------------------------------------------------------
// variation/report.rs : factorial report in the form of Table II
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::factorial::{location_passes, CrossChecks, FactorialCell, Figure, Split, DESIGN, FAMILY_LEVEL, LOCATION_SHARE, REFERENCE_LOAD_INDEX, REFERENCE_SLEW_NS};
use super::reference::Held;
use crate::stats::{probability, Fit};

/// The study's published fit, quoted from Analysis of Variation Sources in Ring
/// Oscillator Layouts, Table II (Fit model for polysilicon superchip).
pub const PUBLISHED_SUMMARY: [(&str, &str); 5] = [
    ("RSquare", "0.212123"),
    ("RSquare Adj", "0.211255"),
    ("Root Mean Square Error", "79410.49"),
    ("Mean of Response", "4426185"),
    ("Observations (or Sum Wgts)", "910"),
];
pub const PUBLISHED_TERMS: [[&str; 5]; 2] =
    [["Intercept", "4477505.7", "4207.551", "1064.2", "0.0000"], ["Density", "-213493.7", "13654.55", "-15.64", "<.0001"]];

pub struct Run {
    pub command: String,
    pub commit: String,
    pub replicates: usize,
    pub seed: u64,
}

/// The commit of the tree, or a plain note where git names none.
pub fn describe(root: &Path) -> String {
    crate::spec::commit(root).unwrap_or_else(|e| format!("no commit ({e})"))
}

fn sigma_text(split: &Split) -> String {
    let (low, high) = split.interval();
    let variance = split.variance;
    match split.sigma() {
        Some(sigma) => format!("{sigma:.3} ({low:.3} to {high:.3})"),
        None => format!("variance below zero ({:.3} to {:.3} ps²)", variance.lower, variance.upper),
    }
}

/// One line a figure for the log.
pub fn line(figure: &Figure) -> String {
    let fits = &figure.fits;
    let interaction = fits.squared.term("GxL").map(|t| (t.estimate, t.t_ratio)).unwrap_or((f64::NAN, f64::NAN));
    format!(
        "factorial: {} at {} ns {} pF: nominal {:.3} ps, sigma_G {}, sigma_L {}, both {} ps, b_GL {:.4} ps² (t {:.2}), R² {:.4} and {:.4}",
        figure.label(),
        figure.slew,
        figure.load,
        fits.nominal,
        sigma_text(&fits.sigma_g),
        sigma_text(&fits.sigma_l),
        sigma_text(&fits.sigma_both),
        interaction.0,
        interaction.1,
        fits.value.r_squared,
        fits.squared.r_squared
    )
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

fn summary_rows(fit: &Fit) -> [String; 5] {
    [
        format!("{:.6}", fit.r_squared),
        format!("{:.6}", fit.r_squared_adj),
        format!("{:.6}", fit.root_mean_square_error),
        format!("{:.6}", fit.mean_of_response),
        fit.observations.to_string(),
    ]
}

fn fit_tables(text: &mut String, figure: &Figure) {
    let fits = &figure.fits;
    let value = summary_rows(&fits.value);
    let squared = summary_rows(&fits.squared);
    let _ = writeln!(
        text,
        "### {}\n\nThe fit summary is given below beside the study's published Table II. The value is in ps and the squared deviation from the nominal {:.4} ps in ps².\n",
        figure.label(),
        fits.nominal
    );
    text.push_str("| | value | squared deviation | Table II, published |\n|---|---|---|---|\n");
    for (k, (name, published)) in PUBLISHED_SUMMARY.iter().enumerate() {
        let _ = writeln!(text, "| {name} | {} | {} | {published} |", value[k], squared[k]);
    }
    text.push_str("\nThe parameter estimates of both fits are given below.\n\n");
    text.push_str("| response | Term | Estimate | Std Error | t Ratio | Prob>\\|t\\| |\n|---|---|---|---|---|---|\n");
    for (response, fit) in [("value", &fits.value), ("squared deviation", &fits.squared)] {
        for term in &fit.terms {
            let _ = writeln!(
                text,
                "| {response} | {} | {:.6} | {:.6} | {:.2} | {} |",
                term.name,
                term.estimate,
                term.std_error,
                term.t_ratio,
                probability(term.p_value)
            );
        }
    }
    let cells = DESIGN
        .iter()
        .zip(&fits.cells)
        .map(|(design, cell)| format!("{} mean {:.4} ps, mean square {:.4} ± {:.4} ps²", design.label(), cell.mean, cell.mean_square, cell.mean_square_error))
        .collect::<Vec<_>>()
        .join(", ");
    let _ = writeln!(text, "\nDesign cells, {} replicates each: {cells}.\n", fits.replicates);
}

/// Share of the variance with both switches on that local variation carries.
fn local_share(figure: &Figure) -> Option<f64> {
    let both = figure.fits.sigma_both.variance.estimate;
    (both > 0.0).then(|| figure.fits.sigma_l.variance.estimate / both)
}

fn median(values: &mut [f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    Some(if values.len() % 2 == 1 { values[middle] } else { 0.5 * (values[middle - 1] + values[middle]) })
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// The cross-checks of the split and the reference-die tests that failed. A
/// run without either fails.
pub fn failures(cells: &[FactorialCell], held: &Held) -> Result<Vec<String>> {
    let mut failed = Vec::new();
    let mut checked = 0;
    for cell in cells {
        let Some(split) = &cell.split else { continue };
        checked += 1;
        ensure!(split.locations.len() == cell.figures.len(), "{}: {} locations for {} figures", cell.cell, split.locations.len(), cell.figures.len());
        for agreement in split.agreements.iter().filter(|a| !a.passes()) {
            failed.push(format!("{} {}: difference {:.4} ps² over {:.4}", agreement.label, agreement.what, agreement.difference(), agreement.bar));
        }
        for (figure, (factorial, table)) in cell.figures.iter().zip(&split.locations) {
            if !location_passes(*factorial, *table) {
                failed.push(format!("{} G-L- value {factorial:.4} ps against the nominal table's {table:.4} ps", figure.label()));
            }
        }
    }
    ensure!(checked > 0, "no cell of the run has the split's cross-checks");
    ensure!(!held.comparisons.is_empty(), "no figure of the run is held to the reference dies");
    for comparison in held.comparisons.iter().filter(|c| !c.passes()) {
        failed.push(format!(
            "{} G+L- against the reference dies: variance ratio {:.4} outside {:.4} to {:.4}",
            comparison.label, comparison.ratio, comparison.lower, comparison.upper
        ));
    }
    Ok(failed)
}

// ---------------------------------------------------------------------------
// Figures of an earlier run
// ---------------------------------------------------------------------------

/// Header of the summary table, which an earlier report is read back by.
pub const SUMMARY_HEADER: &str =
    "| cell | arc | table | slew | load | nominal | sigma_G | sigma_L | sigma both | b_GL, ps² | t Ratio | R², value | R², squared | local share |";

/// The split of one figure in an earlier report, as it was printed.
#[derive(Clone, Debug, PartialEq)]
pub struct EarlierFigure {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub sigma_g: String,
    pub sigma_l: String,
}

/// An earlier report's run and summary table.
#[derive(Clone, Debug, PartialEq)]
pub struct Earlier {
    pub command: String,
    pub commit: String,
    pub figures: Vec<EarlierFigure>,
}

/// Reads the run and the summary table of an earlier factorial report.
pub fn read_earlier(text: &str) -> Result<Earlier> {
    let item = |name: &str| -> Result<String> {
        let start = format!("| {name} | ");
        let line = text.lines().find(|l| l.starts_with(&start)).ok_or_else(|| anyhow!("the run table has no {name}"))?;
        Ok(line[start.len()..].trim_end().trim_end_matches('|').trim().trim_matches('`').to_string())
    };
    let command = item("command")?;
    let commit = item("commit")?;
    let mut lines = text.lines().skip_while(|l| *l != SUMMARY_HEADER);
    ensure!(lines.next().is_some(), "no summary table");
    ensure!(lines.next().is_some_and(|l| l.starts_with("|---")), "the summary table has no rule under its header");
    let mut figures = Vec::new();
    for line in lines.take_while(|l| !l.trim().is_empty()) {
        let fields: Vec<&str> = line.split('|').map(str::trim).collect();
        ensure!(fields.len() == 16 && fields[0].is_empty() && fields[15].is_empty(), "summary row '{line}': {} fields, 14 expected", fields.len().saturating_sub(2));
        ensure!(
            matches!(fields[3], "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition"),
            "summary row '{line}': no table named {}",
            fields[3]
        );
        for (k, field) in [(7, fields[7]), (8, fields[8])] {
            ensure!(
                field.split_whitespace().next().is_some_and(|w| w.parse::<f64>().is_ok() || w == "variance"),
                "summary row '{line}': field {k} holds no sigma"
            );
        }
        figures.push(EarlierFigure {
            cell: fields[1].to_string(),
            arc: fields[2].to_string(),
            table: fields[3].to_string(),
            sigma_g: fields[7].to_string(),
            sigma_l: fields[8].to_string(),
        });
    }
    ensure!(!figures.is_empty(), "the summary table has no rows");
    Ok(Earlier { command, commit, figures })
}

pub fn read_earlier_file(path: &Path) -> Result<Earlier> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    read_earlier(&text).with_context(|| format!("earlier factorial report {}", path.display()))
}

/// The earlier figure of one figure of this run.
pub fn earlier_of<'a>(earlier: &'a Earlier, figure: &Figure) -> Result<&'a EarlierFigure> {
    let cell = figure.cell.trim_start_matches("sky130_fd_sc_hd__");
    let table = figure.what.table(figure.output_rise);
    let found: Vec<&EarlierFigure> = earlier.figures.iter().filter(|f| f.cell == cell && f.arc == figure.arc && f.table == table).collect();
    match found[..] {
        [one] => Ok(one),
        [] => bail!("{}: not in the earlier report", figure.label()),
        _ => bail!("{}: {} rows in the earlier report", figure.label(), found.len()),
    }
}

/// The report text. A short report gives the fits of the study cell alone in
/// its last section.
pub fn render(run: &Run, cells: &[FactorialCell], held: &Held, earlier: Option<&Earlier>, short: bool) -> Result<String> {
    let figures: Vec<&Figure> = cells.iter().flat_map(|c| &c.figures).collect();
    ensure!(!figures.is_empty(), "the factorial measured no figure");
    let mut text = String::from("# Factorial of global and local variation\n\n");
    text += "Generated by `epav factorial`; the run is named in section 1.\n\n";

    // design and run
    text += "## 1. Design\n\n";
    let _ = writeln!(
        text,
        "Global variation (G, the kit's MC_PR_SWITCH) and local variation (L, MC_MM_SWITCH) are the two factors of a replicated full 2² design, \
         each coded -1 (switch 0) and +1 (switch 1). Every design cell holds {} replicates, and each replicate is one deck whose seed is drawn from the run seed, \
         the study, the design cell, the cell and the replicate. Each arc is run at its reference point, the kit grid point nearest slew {REFERENCE_SLEW_NS} ns \
         at load {} of the kit index, for both output edges.\n",
        run.replicates,
        REFERENCE_LOAD_INDEX + 1
    );
    text += "Two responses are fitted by ordinary least squares on the terms Intercept, G, L and GxL. The first is the value itself, whose terms are \
             location effects. The second is the squared deviation from the nominal value, the value with both switches off, which every G-L- replicate \
             must give exactly. For it b_G = sigma_G²/2 and b_L = sigma_L²/2, the sigma of both together is the root of Intercept + G + L + GxL, and \
             b_GL tests that the two variances add. Each variance interval is the 95% interval of its linear combination, and a sigma interval takes \
             the roots of its ends, a negative end as zero. Prob>|t| is from Student's t on the residual degrees of freedom. The squared deviation \
             has no spread at all in G-L-, so the design cells differ in variance. In this balanced design the pooled standard error of each term \
             equals its exact value, and the t distribution is an approximation.\n\n";
    text += "The run is given below.\n\n| item | value |\n|---|---|\n";
    let _ = writeln!(text, "| command | `{}` |", run.command);
    let _ = writeln!(text, "| commit | {} |", run.commit);
    let _ = writeln!(text, "| run seed | {} |", run.seed);
    let _ = writeln!(text, "| replicates a design cell | {} |", run.replicates);
    for cell in cells {
        let _ = writeln!(text, "| ngspice cpu-seconds, {} (a deck from the cache counts none) | {:.1} |", cell.cell, cell.cpu_seconds);
    }

    // summary
    let _ = writeln!(text, "| ngspice cpu-seconds, reference dies (draw decks and cell decks) | {:.1} |", held.cpu_seconds);
    text += "\n## 2. Summary\n\nEvery figure is listed below with sigma in ps and its 95% interval, slew in ns and load in pF.\n\n";
    text += SUMMARY_HEADER;
    text += "\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for figure in &figures {
        let fits = &figure.fits;
        let interaction = fits.squared.term("GxL")?;
        let share = local_share(figure).map_or("-".to_string(), |s| format!("{:.1}%", 100.0 * s));
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.3} | {} | {} | {} | {:.4} | {:.2} | {:.4} | {:.4} | {share} |",
            figure.cell.trim_start_matches("sky130_fd_sc_hd__"),
            figure.arc,
            figure.what.table(figure.output_rise),
            figure.slew,
            figure.load,
            fits.nominal,
            sigma_text(&fits.sigma_g),
            sigma_text(&fits.sigma_l),
            sigma_text(&fits.sigma_both),
            interaction.estimate,
            interaction.t_ratio,
            fits.value.r_squared,
            fits.squared.r_squared
        );
    }

    // what the split shows
    let mut shares: Vec<f64> = figures.iter().filter_map(|f| local_share(f)).collect();
    let count = figures.len();
    let (lowest, highest) = shares.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), &s| (lo.min(s), hi.max(s)));
    let middle = median(&mut shares);
    let additive = figures.iter().filter(|f| f.fits.squared.term("GxL").is_ok_and(|t| t.p_value >= 0.05)).count();
    let resolved = figures.iter().filter(|f| f.fits.sigma_g.variance.lower > 0.0).count();
    text += "\n## 3. What the split shows\n\n";
    match middle {
        Some(middle) => {
            let _ = writeln!(
                text,
                "Over the {count} figures, local variation carries {:.1}% to {:.1}% of the variance with both switches on, {:.1}% at the median. \
                 The interaction b_GL is not significant at 5% in {additive} of {count} figures, so there the two variances add. \
                 The global variance is above zero at 95% in {resolved} of {count} figures. \
                 A POCV table holds local variation only. Global variation moves every cell of a die together, so it does not shrink with \
                 path depth as independent local variation does, and it is left to the corner. The global share, one less the local share \
                 above, is what a POCV sigma leaves out of the total at this corner.\n",
                100.0 * lowest,
                100.0 * highest,
                100.0 * middle
            );
        }
        None => text += "No figure has a variance above zero with both switches on, so no share is given.\n",
    }

    // before and after one die a deck
    if let Some(earlier) = earlier {
        text += "\n## 4. Before and after one die a deck\n\n";
        let _ = writeln!(
            text,
            "The G factor now draws one die a deck. The process terms of the kit's FET parameter file are drawn once into parameters of their own, \
             so every device of a deck takes the same global draw. Before, the G+ decks read the kit's own file, and ngspice drew each process term again \
             at every device that references it, so each device took its own process draw and sigma_G was the spread of per-device draws, which partly \
             cancel over the devices of a cell. The figures before come from `{}` at commit {}, and those after from this run. Sigma is in ps with its 95% interval.\n",
            earlier.command, earlier.commit
        );
        text += "| cell | arc | table | sigma_G before | sigma_G after | sigma_L before | sigma_L after |\n|---|---|---|---|---|---|---|\n";
        let mut ratios = Vec::new();
        for figure in &figures {
            let old = earlier_of(earlier, figure)?;
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} |",
                figure.cell.trim_start_matches("sky130_fd_sc_hd__"),
                figure.arc,
                figure.what.table(figure.output_rise),
                old.sigma_g,
                sigma_text(&figure.fits.sigma_g),
                old.sigma_l,
                sigma_text(&figure.fits.sigma_l)
            );
            let leading = old.sigma_g.split_whitespace().next().and_then(|w| w.parse::<f64>().ok());
            if let (Some(before), Some(after)) = (leading, figure.fits.sigma_g.sigma()) {
                if before > 0.0 {
                    ratios.push(after / before);
                }
            }
        }
        let count = ratios.len();
        match median(&mut ratios) {
            Some(middle) => {
                let _ = writeln!(
                    text,
                    "\nOver the {count} figures whose sigma_G is above zero in both runs, sigma_G after over sigma_G before runs from {:.2} to {:.2}, \
                     {middle:.2} at the median. The G-L+ decks are the same in both runs, but sigma_L moves as well, because its fit also takes \
                     the G+L+ cell, whose decks now draw one die each.\n",
                    ratios.first().copied().unwrap_or(f64::NAN),
                    ratios.last().copied().unwrap_or(f64::NAN)
                );
            }
            None => text += "\nNo figure has sigma_G above zero in both runs.\n",
        }
    }

    // published fit
    text += "\n## 5. Published fit for comparison\n\n";
    text += "The study Analysis of Variation Sources in Ring Oscillator Layouts fits ring-oscillator frequency against polysilicon density \
             in its Table II (Fit model for polysilicon superchip). Its figures are quoted below as published and are not recomputed, because \
             the study's raw data is not published.\n\n| | Table II, published |\n|---|---|\n";
    for (name, value) in PUBLISHED_SUMMARY {
        let _ = writeln!(text, "| {name} | {value} |");
    }
    text += "\nThe published parameter estimates are given below.\n\n| Term | Estimate | Std Error | t Ratio | Prob>\\|t\\| |\n|---|---|---|---|---|\n";
    for row in PUBLISHED_TERMS {
        let _ = writeln!(text, "| {} |", row.join(" | "));
    }

    // cross-checks
    text += "\n## 6. Cross-checks of the split\n\n";
    let splits: Vec<(&FactorialCell, &CrossChecks)> = cells.iter().filter_map(|c| c.split.as_ref().map(|s| (c, s))).collect();
    ensure!(!splits.is_empty(), "no cell of the run has the split's cross-checks");
    for (cell, split) in splits {
        let _ = writeln!(
            text,
            "On {}, sigma_L² is held to the POCV table's sigma² at the same point. Each difference must lie within {:.0}% family-wise bounds of the \
             two estimates' combined spread, Bonferroni over the {} comparisons. The variances are in ps².\n",
            cell.cell,
            100.0 * FAMILY_LEVEL,
            split.agreements.len()
        );
        text += "| figure | comparison | factorial | spread | other | spread | difference | bar | verdict |\n|---|---|---|---|---|---|---|---|---|\n";
        for agreement in &split.agreements {
            let verdict = if agreement.passes() { "pass" } else { "FAIL" };
            let _ = writeln!(
                text,
                "| {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {verdict} |",
                agreement.label, agreement.what, agreement.factorial.0, agreement.factorial.1, agreement.other.0, agreement.other.1, agreement.difference(), agreement.bar
            );
        }
        let _ = writeln!(
            text,
            "\nThe G-L- value of each figure is held to the nominal table at the same point within {:.1}% of the table value. Values are in ps.\n",
            100.0 * LOCATION_SHARE
        );
        text += "| figure | G-L- | nominal table | difference | verdict |\n|---|---|---|---|---|\n";
        for (figure, (factorial, table)) in cell.figures.iter().zip(&split.locations) {
            let difference = factorial - table;
            let passes = location_passes(*factorial, *table);
            let _ = writeln!(text, "| {} | {factorial:.4} | {table:.4} | {difference:.4} | {} |", figure.label(), if passes { "pass" } else { "FAIL" });
        }
        text += "\n";
    }

    // reference dies
    text += "## 7. Global-only cell against reference dies\n\n";
    ensure!(!held.comparisons.is_empty(), "no figure of the run is held to the reference dies");
    let _ = writeln!(
        text,
        "The G+L- design cell draws its die through the include set that every bench takes. It is held to {} reference dies drawn apart from that \
         set, each on its own seed from seed {}. A die's draw deck reads the kit's own FET parameter file with the process switch on and prints each \
         process term once, so each term is drawn once. The printed values are frozen into a parameter file of the die, and the cell runs on that \
         file with both switches off, at the same points as the factorial. The variance of the {} G+L- replicates over that of the reference dies \
         is F distributed where the two agree. Each ratio must lie inside its two-sided bounds at {:.0}% family-wise, Bonferroni over the {} \
         figures compared. The variances are in ps².\n",
        held.dies,
        held.seed,
        held.comparisons[0].factorial.1,
        100.0 * FAMILY_LEVEL,
        held.comparisons.len()
    );
    text += "| figure | G+L- variance | reference variance | ratio | lower bound | upper bound | verdict |\n|---|---|---|---|---|---|---|\n";
    for comparison in &held.comparisons {
        let _ = writeln!(
            text,
            "| {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {} |",
            comparison.label,
            comparison.factorial.0,
            comparison.reference.0,
            comparison.ratio,
            comparison.lower,
            comparison.upper,
            if comparison.passes() { "pass" } else { "FAIL" }
        );
    }
    text += "\n";

    // fits
    text += "## 8. Fits\n\n";
    if short {
        text += "This short copy gives the fits of the study cell only, and the full report gives every figure's.\n\n";
    }
    for cell in cells.iter().filter(|c| !short || c.split.is_some()) {
        for figure in &cell.figures {
            fit_tables(&mut text, figure);
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figure() -> Figure {
        use crate::char::Point;
        use crate::variation::factorial::{self, What};
        let values: [Vec<f64>; 4] = [vec![40.0; 4], vec![40.5, 39.5, 40.5, 39.5], vec![41.0, 39.0, 41.0, 39.0], vec![41.2, 38.8, 41.1, 38.9]];
        Figure {
            cell: "nokit_inv".into(),
            arc: "A->Y/combinational".into(),
            output_rise: false,
            what: What::Delay,
            slew: 0.12,
            load: 0.02,
            point: Point { arc: 0, side: 0, output_rise: false, input_rise: true, slew: 0.12, load: 0.02 },
            fits: factorial::fit(&values).unwrap(),
            values,
        }
    }

    fn cell(agreement: (f64, f64), location: (f64, f64), split: bool) -> FactorialCell {
        use crate::variation::factorial::Agreement;
        let figure = figure();
        let agreements = vec![Agreement { label: figure.label(), what: "sigma_L²".into(), factorial: (agreement.0, 0.1), other: (agreement.1, 0.1), bar: 0.5 }];
        let split = split.then(|| CrossChecks { agreements, locations: vec![location] });
        FactorialCell { cell: "nokit_inv".into(), figures: vec![figure], split, cpu_seconds: 0.0 }
    }

    fn held(ratio: f64) -> Held {
        use crate::variation::reference::Comparison;
        Held {
            dies: 200,
            seed: 2,
            comparisons: vec![Comparison { label: "nokit_inv A->Y/combinational cell_fall".into(), factorial: (ratio, 50), reference: (1.0, 200), ratio, lower: 0.6, upper: 1.6 }],
            cpu_seconds: 0.0,
        }
    }

    #[test]
    fn failures_name_each_miss() {
        assert!(failures(&[cell((1.0, 1.4), (40.0, 40.05), true)], &held(1.0)).unwrap().is_empty());
        let failed = failures(&[cell((1.0, 1.6), (40.0, 40.05), true)], &held(1.0)).unwrap();
        assert_eq!(failed.len(), 1);
        assert!(failed[0].contains("sigma_L²"), "{failed:?}");
        let failed = failures(&[cell((1.6, 1.0), (40.0, 40.2), true)], &held(1.0)).unwrap();
        assert_eq!(failed.len(), 2);
        assert!(failed[1].contains("G-L- value"), "{failed:?}");
        // the reference-die ratio past either bound
        for ratio in [1.61, 0.59] {
            let failed = failures(&[cell((1.0, 1.0), (40.0, 40.0), true)], &held(ratio)).unwrap();
            assert_eq!(failed.len(), 1, "{failed:?}");
            assert!(failed[0].contains("reference dies"), "{failed:?}");
        }
        // a run without the split's cross-checks or the reference dies cannot pass
        assert!(failures(&[cell((1.0, 1.0), (40.0, 40.0), false)], &held(1.0)).is_err());
        assert!(failures(&[], &held(1.0)).is_err());
        let none = Held { comparisons: Vec::new(), ..held(1.0) };
        assert!(failures(&[cell((1.0, 1.0), (40.0, 40.0), true)], &none).is_err());
    }

    const EARLIER: &str = "# Factorial\n\n| item | value |\n|---|---|\n| command | `epav factorial --monte-carlo all` |\n| commit | f1d1bd0 |\n\n## 2. Summary\n\n";
    const ROW: &str = "| nokit_inv | A->Y/combinational | cell_fall | 0.12 | 0.02 | 40.000 | 0.887 (0.000 to 2.074) | 3.397 (2.833 to 3.879) | 3.511 (2.968 to 3.980) | 0.2254 | 0.25 | 0.0008 | 0.1772 | 93.6% |";

    fn earlier_text(rows: &[&str]) -> String {
        format!("{EARLIER}{SUMMARY_HEADER}\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n{}\n\n## 3. What\n", rows.join("\n"))
    }

    #[test]
    fn earlier_report_reads_back() {
        let earlier = read_earlier(&earlier_text(&[ROW])).unwrap();
        assert_eq!(earlier.command, "epav factorial --monte-carlo all");
        assert_eq!(earlier.commit, "f1d1bd0");
        let found = earlier_of(&earlier, &figure()).unwrap();
        assert_eq!(found.sigma_g, "0.887 (0.000 to 2.074)");
        assert_eq!(found.sigma_l, "3.397 (2.833 to 3.879)");
        // a figure the earlier run lacks, or gives twice, fails
        let other = read_earlier(&earlier_text(&[&ROW.replace("cell_fall", "cell_rise")])).unwrap();
        assert!(earlier_of(&other, &figure()).is_err());
        let twice = read_earlier(&earlier_text(&[ROW, ROW])).unwrap();
        assert!(earlier_of(&twice, &figure()).is_err());
    }

    #[test]
    fn garbled_earlier_report_fails() {
        assert!(read_earlier(&earlier_text(&[])).is_err());
        assert!(read_earlier(&earlier_text(&[&ROW.replace("| 0.2254 ", "")])).is_err());
        assert!(read_earlier(&earlier_text(&[&ROW.replace("0.887 (", "x (")])).is_err());
        assert!(read_earlier(&earlier_text(&[&ROW.replace("cell_fall", "cell_fell")])).is_err());
        assert!(read_earlier(&earlier_text(&[ROW]).replace("| commit |", "| revision |")).is_err());
        assert!(read_earlier(&earlier_text(&[ROW]).replace(SUMMARY_HEADER, "| cell | arc |")).is_err());
        assert!(read_earlier("").is_err());
    }

    #[test]
    fn median_in_both_orders() {
        assert_eq!(median(&mut [3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&mut [1.0, 4.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&mut [2.0, 3.0, 4.0, 1.0]), Some(2.5));
        assert_eq!(median(&mut []), None);
    }
}
