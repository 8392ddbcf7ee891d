// ---------------------------------------------------------------------------
// aocv/report.rs : chain figures, depth fits and derates
// ---------------------------------------------------------------------------

use std::fmt::Write as _;

use super::fit::{self, edge_word};
use super::CellChains;

/// Depths whose derates the report and the log give.
pub const SHOWN_DEPTHS: [usize; 5] = [1, 2, 4, 8, 16];

fn short(cell: &str) -> &str {
    cell.trim_start_matches("sky130_fd_sc_hd__")
}

/// One line a chain for the log, with its regressor count.
pub fn chain_line(cell: &CellChains, chain: &fit::ChainFigure) -> String {
    format!(
        "{} {} depth {} {} launch: {} samples, {} regressors, mean {:.3} ps, sigma {:.4} ps (spread {:.4}), plain {:.4} ps, R2 {:.4}",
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
    let mut text = format!("{TSV_HEADER}\n");
    for chain in &cell.chains {
        let _ = writeln!(
            text,
            "{}\t{}\t{}\t{}\t{}\t{:.6}\t{:.6}\t{:.6}\t{:.6}\t{:.6}\t{:.6}",
            cell.cell,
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

    text += "\n## 4. Cost\n\n| cell | samples a chain | ngspice cpu-seconds |\n|---|---|---|\n";
    for cell in cells {
        let _ = writeln!(text, "| {} | {} | {:.1} |", short(&cell.cell), cell.samples, cell.cpu_seconds);
    }
    text
}
