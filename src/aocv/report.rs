// ---------------------------------------------------------------------------
// aocv/report.rs : chain figures, depth fits and derates
// ---------------------------------------------------------------------------

use std::fmt::Write as _;

use super::distance::{DistanceDerate, ProcessFit};
use super::fit::{self, edge_word};
use super::CellChains;

/// Depths whose derates the report and the log give.
pub const SHOWN_DEPTHS: [usize; 5] = [1, 2, 4, 8, 16];

fn short(cell: &str) -> &str {
    cell.trim_start_matches("sky130_fd_sc_hd__")
}

/// One line a chain for the log, with its regressor count.
pub fn chain_line(cell: &CellChains, chain: &fit::ChainFigure) -> String {
    figure_line(cell, chain, "", "sigma")
}

/// One line a process-only chain for the log.
pub fn process_line(cell: &CellChains, chain: &fit::ChainFigure) -> String {
    figure_line(cell, chain, ", process only", "g")
}

fn figure_line(cell: &CellChains, chain: &fit::ChainFigure, kind: &str, sigma: &str) -> String {
    format!(
        "{} {} depth {} {} launch{kind}: {} samples, {} regressors, mean {:.3} ps, {sigma} {:.4} ps (spread {:.4}), plain {:.4} ps, R2 {:.4}",
        short(&cell.cell),
        cell.arc,
        chain.depth,
        edge_word(chain.launch_rise),
        chain.samples,
        chain.regressors,
        chain.mean,
        chain.sigma,
        chain.spread,
        chain.plain,
        chain.r_squared
    )
}

/// One line a process fit for the log.
pub fn process_fit_line(cell: &CellChains, fit: &ProcessFit) -> String {
    let line = &fit.line;
    format!(
        "{} {} launch: g_N = {:.4} ± {:.4} + N {:.4} ± {:.4} ps, chi-square {:.2}, variances scaled by {:.2}",
        short(&cell.cell),
        edge_word(fit.launch_rise),
        line.intercept,
        line.intercept_variance.sqrt(),
        line.slope,
        line.slope_variance.sqrt(),
        line.chi_square,
        fit.scale
    )
}

/// One line a derate by distance for the log.
pub fn distance_line(cell: &CellChains, derate: &DistanceDerate) -> String {
    format!(
        "{} depth {} distance {} um: late {:.4}, early {:.4}, spread {:.4} ({} launch)",
        short(&cell.cell),
        derate.depth,
        derate.distance,
        derate.late,
        derate.early,
        derate.spread,
        edge_word(derate.launch_rise)
    )
}

/// One line a derate for the log.
pub fn derate_line(cell: &CellChains, derate: &fit::Derate) -> String {
    format!(
        "{} depth {}: late {:.4}, early {:.4}, spread {:.4} ({} launch)",
        short(&cell.cell),
        derate.depth,
        derate.late,
        derate.early,
        derate.spread,
        edge_word(derate.launch_rise)
    )
}

/// Cell, depth, launching edge, samples, regressors, mean, sigma, spread,
/// plain sigma, spread and R², tab separated.
pub const TSV_HEADER: &str = "cell\tdepth\tlaunch\tsamples\tregressors\tmean_ps\tsigma_ps\tspread_ps\tplain_ps\tplain_spread_ps\tr_squared";

pub fn tsv(cell: &CellChains) -> String {
    chain_rows(&cell.cell, &cell.chains)
}

/// The process-only chains, in the columns of the local ones.
pub fn process_tsv(cell: &CellChains) -> String {
    chain_rows(&cell.cell, &cell.process)
}

fn chain_rows(cell: &str, chains: &[fit::ChainFigure]) -> String {
    let mut text = format!("{TSV_HEADER}\n");
    for chain in chains {
        let _ = writeln!(
            text,
            "{}\t{}\t{}\t{}\t{}\t{:.6}\t{:.6}\t{:.6}\t{:.6}\t{:.6}\t{:.6}",
            cell,
            chain.depth,
            edge_word(chain.launch_rise),
            chain.samples,
            chain.regressors,
            chain.mean,
            chain.sigma,
            chain.spread,
            chain.plain,
            chain.plain_spread,
            chain.r_squared
        );
    }
    text
}

/// Columns of each cell's process fit file, which the distance check reads.
pub const PROCESS_FIT_HEADER: &str =
    "cell\tlaunch\tg0_ps\tg1_ps\tg0_variance\tg1_variance\tcovariance\tscale\tm0_ps\tm1_ps\tv0_ps2\tv1_ps2\tv0_variance\tv1_variance\tv_covariance";

/// The process sigma line and the local mean and variance lines of each launching edge.
pub fn process_fit_tsv(cell: &CellChains) -> String {
    let mut text = format!("{PROCESS_FIT_HEADER}\n");
    for process in &cell.process_fits {
        let Some(local) = cell.fits.iter().find(|f| f.launch_rise == process.launch_rise) else { continue };
        let line = &process.line;
        let _ = writeln!(
            text,
            "{}\t{}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}",
            cell.cell,
            edge_word(process.launch_rise),
            line.intercept,
            line.slope,
            line.intercept_variance,
            line.slope_variance,
            line.covariance,
            process.scale,
            local.mean.intercept,
            local.mean.slope,
            local.variance.intercept,
            local.variance.slope,
            local.variance.intercept_variance,
            local.variance.slope_variance,
            local.variance.covariance
        );
    }
    text
}

/// The report: every cell's chains, fits and derates, and its misses.
pub fn render(run: &str, cells: &[CellChains], misses: &[(String, String)], samples: usize, raised: usize) -> String {
    let mut text = String::from("# Epav AOCV chains and depth derates\n\n");
    let _ = writeln!(
        text,
        "Made by {run}. Each chain runs through its cell's data arc from a ramp of the grid's middle slew, \
         under local variation only, with {samples} samples a chain ({raised} where a chain would have fewer \
         than three a regressor). Sigma is the regression on the printed draws, summed per finger group \
         and switching direction over the stages.\n"
    );

    text += "## 1. Derates\n\nThe table gives each cell's late and early derate with its spread, from the launching edge with the larger 3σ/mean.\n\n";
    text += "| cell | depth | late | early | spread | edge |\n|---|---|---|---|---|---|\n";
    for cell in cells {
        for derate in cell.derates.iter().filter(|d| SHOWN_DEPTHS.contains(&d.depth)) {
            let _ = writeln!(
                text,
                "| {} | {} | {:.4} | {:.4} | {:.4} | {} |",
                short(&cell.cell),
                derate.depth,
                derate.late,
                derate.early,
                derate.spread,
                edge_word(derate.launch_rise)
            );
        }
    }
    if misses.is_empty() {
        text += "\nNo cell's derates missed the rules on depth.\n";
    } else {
        text += "\nThese cells' derates missed, and the library carries none for them.\n\n| cell | reason |\n|---|---|\n";
        for (cell, reason) in misses {
            let _ = writeln!(text, "| {} | {reason} |", short(cell));
        }
    }

    text += "\n## 2. Chains\n\nThe table gives each chain's path delay over its samples, in ps.\n\n";
    text += "| cell | arc | depth | edge | samples | regressors | nominal | mean | sigma | spread | plain | R² | 3σ/mean |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for cell in cells {
        for chain in &cell.chains {
            let nominal = cell
                .nominal
                .iter()
                .find(|(depth, rise, _, _)| *depth == chain.depth && *rise == chain.launch_rise)
                .map_or("-".to_string(), |(_, _, delay, _)| format!("{delay:.3}"));
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {nominal} | {:.3} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} |",
                short(&cell.cell),
                cell.arc,
                chain.depth,
                edge_word(chain.launch_rise),
                chain.samples,
                chain.regressors,
                chain.mean,
                chain.sigma,
                chain.spread,
                chain.plain,
                chain.r_squared,
                fit::SIGMAS * chain.sigma / chain.mean
            );
        }
    }

    text += "\n## 3. Fits on depth\n\nThe table gives the weighted fits mean = m0 + N·m1 (ps) and variance = v0 + N·v1 (ps²) with their standard errors, and each fit's chi-square on two degrees of freedom.\n\n";
    text += "| cell | edge | m0 | m1 | chi² | v0 | v1 | chi² |\n|---|---|---|---|---|---|---|---|\n";
    for cell in cells {
        for depth_fit in &cell.fits {
            let (mean, variance) = (&depth_fit.mean, &depth_fit.variance);
            let _ = writeln!(
                text,
                "| {} | {} | {:.3} ± {:.3} | {:.4} ± {:.4} | {:.2} | {:.4} ± {:.4} | {:.4} ± {:.4} | {:.2} |",
                short(&cell.cell),
                edge_word(depth_fit.launch_rise),
                mean.intercept,
                mean.intercept_variance.sqrt(),
                mean.slope,
                mean.slope_variance.sqrt(),
                mean.chi_square,
                variance.intercept,
                variance.intercept_variance.sqrt(),
                variance.slope,
                variance.slope_variance.sqrt(),
                variance.chi_square
            );
        }
    }

    text += "\n## 4. Process-only chains\n\nThe table gives each chain's path delay with the process switch on over the drawn-once parameter file, one die a deck, and mismatch off. Its sigma g_N is the regression on the deck's printed process terms, each standardised by the sigma of its whole expression, in ps.\n\n";
    text += "| cell | depth | edge | samples | regressors | mean | g_N | spread | plain | R² |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for cell in cells {
        for chain in &cell.process {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {:.3} | {:.4} | {:.4} | {:.4} | {:.4} |",
                short(&cell.cell),
                chain.depth,
                edge_word(chain.launch_rise),
                chain.samples,
                chain.regressors,
                chain.mean,
                chain.sigma,
                chain.spread,
                chain.plain,
                chain.r_squared
            );
        }
    }
    text += "\n## 5. Process sigma on depth\n\nThe table gives the weighted fit g_N = g0 + N·g1 (ps) of each launching edge with its standard errors, scaled by the reduced chi-square where that exceeds 1, and the process terms regressed.\n\n";
    text += "| cell | edge | g0 | g1 | chi² | scale | terms |\n|---|---|---|---|---|---|---|\n";
    for cell in cells {
        for process in &cell.process_fits {
            let line = &process.line;
            let _ = writeln!(
                text,
                "| {} | {} | {:.4} ± {:.4} | {:.4} ± {:.4} | {:.2} | {:.2} | {} |",
                short(&cell.cell),
                edge_word(process.launch_rise),
                line.intercept,
                line.intercept_variance.sqrt(),
                line.slope,
                line.slope_variance.sqrt(),
                line.chi_square,
                process.scale,
                cell.terms.join(", ")
            );
        }
    }
    text += "\n## 6. Derates by distance\n\nThe table gives each cell's late derate, 1 + 3·sqrt(var_N + 2(1 − ρ(D))·g_N²)/mean_N, at the shown depths and every distance of the index, from the launching edge with the larger ratio; the early derate is 1 less the same term.\n\n";
    for cell in cells {
        let first = cell.distance_derates.first().map_or(0, |d| d.depth);
        let distances: Vec<f64> = cell.distance_derates.iter().filter(|d| d.depth == first).map(|d| d.distance).collect();
        let _ = writeln!(text, "| {} depth | {} |", short(&cell.cell), distances.iter().map(|d| format!("{d} um")).collect::<Vec<_>>().join(" | "));
        let _ = writeln!(text, "|---|{}", "---|".repeat(distances.len()));
        for &depth in &SHOWN_DEPTHS {
            let row: Vec<String> = distances
                .iter()
                .map(|&distance| {
                    cell.distance_derates
                        .iter()
                        .find(|d| d.depth == depth && d.distance == distance)
                        .map_or("-".to_string(), |d| format!("{:.4} ± {:.4} ({})", d.late, d.spread, edge_word(d.launch_rise)))
                })
                .collect();
            let _ = writeln!(text, "| {depth} | {} |", row.join(" | "));
        }
        text += "\n";
    }

    text += "## 7. Cost\n\n| cell | samples a chain | ngspice cpu-seconds |\n|---|---|---|\n";
    for cell in cells {
        let _ = writeln!(text, "| {} | {} | {:.1} |", short(&cell.cell), cell.samples, cell.cpu_seconds);
    }
    text
}
