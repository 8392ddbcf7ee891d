// ---------------------------------------------------------------------------
// sigma/noise.rs : refinement decisions repeated on a second table seed
// ---------------------------------------------------------------------------

use std::fmt::Write as _;

use anyhow::{anyhow, ensure, Result};

use super::grid::{axes_to_add, centre_miss, edge_midpoints, edge_miss, edge_word, over, pair, Axes, Verdict, Wanted};
use super::Sampler;

/// One judged centre on two table seeds: centre less bilinear interpolation,
/// delay and transition, with every point on all its samples (the rule before
/// shared draws) and on the shared first samples (the rule as built).
#[derive(Clone, Debug)]
pub struct NoiseRow {
    pub label: String,
    pub output_rise: bool,
    pub centre: (f64, f64),
    /// Samples of the centre's figure under the rule before shared draws.
    pub centre_samples: usize,
    /// Per seed, first then second.
    pub before: [[f64; 2]; 2],
    pub after: [[f64; 2]; 2],
    /// Axes each seed adds under the rule as built, where its centre misses.
    pub axes: [Option<Axes>; 2],
}

/// Centre less bilinear interpolation of one verdict's points on one sampler.
fn residual(sampler: &Sampler, verdict: &Verdict, centre_samples: usize, corner_samples: [usize; 4]) -> Result<[f64; 2]> {
    let figure = |point: (f64, f64), count: usize| sampler.figure(verdict.arc, verdict.output_rise, point.0, point.1, 0..count).map(|f| pair(&f));
    let mut corners = [[0.0; 2]; 4];
    for (k, corner) in verdict.corners.iter().enumerate() {
        corners[k] = figure(*corner, corner_samples[k])?;
    }
    Ok(centre_miss(figure(verdict.centre, centre_samples)?, corners))
}

/// Axes one sampler's edge midpoints call for, on the shared first samples.
fn axes(sampler: &Sampler, verdict: &Verdict, base: usize, refine_ps: f64) -> Result<Axes> {
    let figure = |point: (f64, f64)| sampler.figure(verdict.arc, verdict.output_rise, point.0, point.1, 0..base).map(|f| pair(&f));
    let (low, high) = (verdict.corners[0], verdict.corners[3]);
    let mut misses = Vec::new();
    for edge in edge_midpoints([low.0, high.0], [low.1, high.1]) {
        misses.push(edge_miss(figure(edge.point)?, [figure(edge.ends[0])?, figure(edge.ends[1])?]));
    }
    Ok(axes_to_add(misses[0], misses[1], refine_ps))
}

/// Every judged centre of `first` (the table seed, already characterised) again
/// on `second`'s seed, with its corners and edge midpoints at the same counts.
/// A centre's count under the rule before shared draws is its raised count on
/// the table seed, as if it were a table point.
pub fn repeat(first: &Sampler, second: &Sampler, verdicts: &[Verdict]) -> Result<Vec<NoiseRow>> {
    ensure!(!verdicts.is_empty(), "no judged centre to repeat");
    ensure!(first.settings.seed != second.settings.seed, "the second table seed is the first");
    let base = first.base_samples();
    let refine_ps = first.settings.refine_ps;

    // centre counts on the table seed
    let mut centres = Vec::new();
    for verdict in verdicts {
        centres.push(first.figure(verdict.arc, verdict.output_rise, verdict.centre.0, verdict.centre.1, 0..base).map_err(|e| format!("{e:#}")));
    }
    first.raise(&mut centres)?;
    let centre_samples =
        centres.into_iter().map(|c| c.map(|f| f.samples()).map_err(|e| anyhow!("centre: {e}"))).collect::<Result<Vec<usize>>>()?;

    // every point on the second seed
    let mut wanted = Vec::new();
    for (verdict, &count) in verdicts.iter().zip(&centre_samples) {
        let mut add = |point: (f64, f64), samples: usize| wanted.push(Wanted { arc: verdict.arc, output_rise: verdict.output_rise, point, samples });
        add(verdict.centre, count);
        for (corner, &samples) in verdict.corners.iter().zip(&verdict.corner_samples) {
            add(*corner, samples);
        }
        let (low, high) = (verdict.corners[0], verdict.corners[3]);
        for edge in edge_midpoints([low.0, high.0], [low.1, high.1]) {
            add(edge.point, base);
        }
    }
    second.run_to(&wanted)?;

    // both rules on both seeds
    let mut rows = Vec::new();
    for (verdict, &count) in verdicts.iter().zip(&centre_samples) {
        // the table seed's shared-sample verdict stands as judged
        let before = [residual(first, verdict, count, verdict.corner_samples)?, residual(second, verdict, count, verdict.corner_samples)?];
        let after = [verdict.miss, residual(second, verdict, base, [base; 4])?];
        let again = if over(after[1], refine_ps) { Some(axes(second, verdict, base, refine_ps)?) } else { None };
        let found = [verdict.axes, again];
        rows.push(NoiseRow {
            label: verdict.label.clone(),
            output_rise: verdict.output_rise,
            centre: verdict.centre,
            centre_samples: count,
            before,
            after,
            axes: found,
        });
    }
    Ok(rows)
}

// ---------------------------------------------------------------------------
// Counts and spreads
// ---------------------------------------------------------------------------

/// Centre misses on the two seeds: on both, on the first only, on the second only.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Repeats {
    pub repeat: usize,
    pub vanish: usize,
    pub appear: usize,
    pub neither: usize,
}

pub fn repeats(pairs: &[[[f64; 2]; 2]], refine_ps: f64) -> Repeats {
    let mut counts = Repeats { repeat: 0, vanish: 0, appear: 0, neither: 0 };
    for seeds in pairs {
        match (over(seeds[0], refine_ps), over(seeds[1], refine_ps)) {
            (true, true) => counts.repeat += 1,
            (true, false) => counts.vanish += 1,
            (false, true) => counts.appear += 1,
            (false, false) => counts.neither += 1,
        }
    }
    counts
}

/// Spread of one seed's centre less bilinear, from the difference between the
/// two seeds: the root mean square of that difference over root two, per figure
/// (delay, transition).
pub fn seed_spread(pairs: &[[[f64; 2]; 2]]) -> Result<[f64; 2]> {
    ensure!(!pairs.is_empty(), "no centres");
    let mut spread = [0.0; 2];
    for (t, value) in spread.iter_mut().enumerate() {
        let mean_square = pairs.iter().map(|p| (p[0][t] - p[1][t]).powi(2)).sum::<f64>() / pairs.len() as f64;
        *value = (0.5 * mean_square).sqrt();
    }
    Ok(spread)
}

/// The report section of the repeat.
pub fn section(cell: &str, seeds: [u64; 2], rows: &[NoiseRow], refine_ps: f64, cpu_seconds: f64) -> Result<String> {
    let short = cell.trim_start_matches("sky130_fd_sc_hd__");
    let before: Vec<[[f64; 2]; 2]> = rows.iter().map(|r| r.before).collect();
    let after: Vec<[[f64; 2]; 2]> = rows.iter().map(|r| r.after).collect();
    let mut text = String::new();
    let _ = writeln!(text, "## 5. Refinement noise\n");
    let _ = writeln!(
        text,
        "Every centre of {short} judged on table seed {} was run again on seed {}, with its corners at their written counts \
         and its two edge midpoints, {} centres in all ({cpu_seconds:.1} cpu-s in ngspice on seed {}). A centre misses where \
         it differs from bilinear interpolation of its corners by more than {refine_ps} ps in delay or transition sigma. \
         Before shared draws each point is taken on all its samples (a centre at the count that raising would give it); \
         after, every point is taken on the shared first samples. The spread is that of one seed's centre less bilinear, \
         from the root mean square of its change between the seeds over root two.\n",
        seeds[0],
        seeds[1],
        rows.len(),
        seeds[1]
    );
    let _ = writeln!(text, "| rule | misses on both | on seed {} only | on seed {} only | on neither | spread, delay | spread, transition |", seeds[0], seeds[1]);
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for (name, pairs) in [("before shared draws", &before), ("after", &after)] {
        let counts = repeats(pairs, refine_ps);
        let spread = seed_spread(pairs)?;
        let _ = writeln!(
            text,
            "| {name} | {} | {} | {} | {} | {:.3} ps | {:.3} ps |",
            counts.repeat, counts.vanish, counts.appear, counts.neither, spread[0], spread[1]
        );
    }
    let both: Vec<&NoiseRow> = rows.iter().filter(|r| r.axes[0].is_some() && r.axes[1].is_some()).collect();
    let same = both.iter().filter(|r| r.axes[0] == r.axes[1]).count();
    let _ = writeln!(text, "\nOf the {} centres that miss on both seeds after shared draws, {same} add the same axes on both.\n", both.len());
    let _ = writeln!(text, "The table below lists every judged centre, in ps, with slew in ns and load in pF.\n");
    let _ = writeln!(
        text,
        "| arc | edge | slew | load | centre samples | before, seed {a} | before, seed {b} | after, seed {a} | after, seed {b} | axes, seed {a} | axes, seed {b} |",
        a = seeds[0],
        b = seeds[1]
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|");
    let pair_text = |p: [f64; 2]| format!("{:+.3} / {:+.3}", p[0], p[1]);
    for row in rows {
        let _ = writeln!(
            text,
            "| {} | {} | {:.6} | {:.6} | {} | {} | {} | {} | {} | {} | {} |",
            row.label,
            edge_word(row.output_rise),
            row.centre.0,
            row.centre.1,
            row.centre_samples,
            pair_text(row.before[0]),
            pair_text(row.before[1]),
            pair_text(row.after[0]),
            pair_text(row.after[1]),
            row.axes[0].map_or("-", |a| a.word()),
            row.axes[1].map_or("-", |a| a.word())
        );
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn repeats_counted_either_side_of_the_bar() {
        let pairs = [
            [[0.31, 0.0], [0.0, -0.31]],
            [[0.31, 0.0], [0.29, 0.0]],
            [[0.29, 0.0], [0.0, 0.31]],
            [[0.3, -0.3], [-0.3, 0.3]],
        ];
        assert_eq!(repeats(&pairs, 0.3), Repeats { repeat: 1, vanish: 1, appear: 1, neither: 1 });
        let swapped: Vec<[[f64; 2]; 2]> = pairs.iter().map(|p| [p[1], p[0]]).collect();
        assert_eq!(repeats(&swapped, 0.3), Repeats { repeat: 1, vanish: 1, appear: 1, neither: 1 });
    }

    #[test]
    fn seed_spread_by_hand() {
        // delay changes 0.4 and 0.2: mean square 0.1, half of it 0.05
        let pairs = [[[0.5, 1.0], [0.1, 1.0]], [[-0.1, 2.0], [0.1, 1.0]]];
        let spread = seed_spread(&pairs).unwrap();
        assert!((spread[0] - 0.05f64.sqrt()).abs() < 1e-12);
        assert!((spread[1] - 0.25f64.sqrt()).abs() < 1e-12);
        let swapped = [[pairs[1][1], pairs[1][0]], [pairs[0][1], pairs[0][0]]];
        assert_eq!(seed_spread(&swapped).unwrap(), spread);
        assert!(seed_spread(&[]).is_err());
    }
}
