// ---------------------------------------------------------------------------
// aocv.rs : depth derates against synthetic chains and the committed run
// ---------------------------------------------------------------------------

use std::path::Path;

use epav::aocv::fit::{self, ChainFigure};
use epav::check::aocv::{Compared, Reference};

const FIT_DEPTHS: [usize; 4] = [1, 2, 4, 8];
const STAGE_PS: f64 = 29.0;

/// A 50-sample chain whose sigma spreads as a plain sigma's would.
fn chain(depth: usize, sigma: f64) -> ChainFigure {
    let spread = sigma / (2.0 * 49.0f64).sqrt();
    ChainFigure { depth, launch_rise: true, samples: 50, regressors: 4, mean: STAGE_PS * depth as f64, sigma, spread, plain: sigma, plain_spread: spread, r_squared: 0.99 }
}

/// A direct 100-sample chain of local variation, 3σ/mean 0.123 at depth 1.
fn local_reference(depth: usize) -> Reference {
    let sigma = 0.041 * STAGE_PS * (depth as f64).sqrt();
    Reference { launch_rise: true, samples: 100, regressors: 4, mean: STAGE_PS * depth as f64, sigma, spread: 0.02, plain: sigma, interval: (0.9 * sigma, 1.1 * sigma), r_squared: 0.99 }
}

/// With one die a sample, sigma grows in proportion to depth and 3σ/mean
/// stays near 0.054. The fitted derate then lies within 0.02 of local
/// variation's at depths 3 and 6 and misses it at depth 1.
#[test]
fn one_die_a_sample_fails_at_depth_one() {
    let per_stage = 0.054 * STAGE_PS / 3.0;
    let dies: Vec<ChainFigure> = FIT_DEPTHS.iter().map(|&n| chain(n, per_stage * n as f64)).collect();
    let fits = [fit::depth_fit(&dies, true).unwrap()];
    let derates = fit::derates(&fits, &[1, 3, 6]).unwrap();
    let late: Vec<f64> = derates.iter().map(|d| d.late).collect();
    assert!((late[0] - late[2]).abs() < 0.015, "flat derate expected, got {late:?}");

    let compared: Vec<Compared> = derates.iter().map(|d| Compared::new(&[local_reference(d.depth)], (d.early, d.late)).unwrap()).collect();
    assert!(!compared[0].passes(0.02), "depth 1: {:?}", compared[0]);
    assert!(compared[0].error() > 0.06, "depth 1 error {}", compared[0].error());
    assert!(compared[1].passes(0.02) && compared[2].passes(0.02), "{compared:?}");

    // local chains, whose variance grows with depth, pass at every depth
    let local: Vec<ChainFigure> = FIT_DEPTHS.iter().map(|&n| chain(n, local_reference(n).sigma)).collect();
    let fits = [fit::depth_fit(&local, true).unwrap()];
    for derate in fit::derates(&fits, &[1, 3, 6]).unwrap() {
        let compared = Compared::new(&[local_reference(derate.depth)], (derate.early, derate.late)).unwrap();
        assert!(compared.error() < 1e-9, "depth {}: {compared:?}", derate.depth);
    }
}

/// The committed run's derate at a fitted depth against 1 + 3σ/mean of its
/// printed chain figures at that depth, the larger of the two edges.
#[test]
fn committed_derates_against_printed_chains() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
    let rows = std::fs::read_to_string(root.join(format!("reports/aocv/{cell}.tsv"))).expect("the committed chain figures");
    let sample = root.join("samples/epav_lpflow_clkinvkapwr_4.lib");
    let written = epav::check::library::read_derates(&sample, cell).unwrap();
    let mut lines = rows.lines();
    assert_eq!(lines.next(), Some(epav::aocv::report::TSV_HEADER));
    let figures: Vec<Vec<&str>> = lines.map(|l| l.split('\t').collect()).collect();
    for depth in [1, 8] {
        let ratios: Vec<f64> = figures
            .iter()
            .filter(|f| f[1] == depth.to_string())
            .map(|f| 3.0 * f[6].parse::<f64>().unwrap() / f[5].parse::<f64>().unwrap())
            .collect();
        assert_eq!(ratios.len(), 2, "depth {depth}: both launching edges");
        let hand = 1.0 + ratios[0].max(ratios[1]);
        let (early, late) = written.at(depth).unwrap();
        assert!((late - hand).abs() < 0.002, "depth {depth}: written late {late}, by hand {hand}");
        assert!((early - (2.0 - hand)).abs() < 0.002, "depth {depth}: written early {early}, by hand {}", 2.0 - hand);
    }
}
