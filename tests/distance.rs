// ---------------------------------------------------------------------------
// distance.rs : the distance check on synthetic dies, over seeds
// ---------------------------------------------------------------------------

use epav::aocv::distance::{self, process_fit};
use epav::aocv::fit::{self, ChainFigure};
use epav::check::distance::{compare, draw_pair, edge_figure, Columns, EdgeFigure, ProcessLine};
use epav::check::library::Derates;
use epav::sigma::estimate;
use rand::SeedableRng;
use rand_chacha::ChaCha8Rng;
use rand_distr::{Distribution, StandardNormal};

const FIT_DEPTHS: [usize; 4] = [1, 2, 4, 8];
const TABLE_DISTANCES: [f64; 6] = [0.0, 250.0, 500.0, 1000.0, 1500.0, 2000.0];
const POINT: (usize, f64) = (6, 1750.0);
/// Step jitter of one simulated delay, ps.
const JITTER_PS: f64 = 0.03;
const SEEDS: u64 = 400;

/// One launching edge of a synthetic cell: a stage's mean delay, local
/// sigma and process slopes on two terms, ps.
#[derive(Clone, Copy)]
struct Edge {
    rise: bool,
    stage: f64,
    local: f64,
    process: [f64; 2],
}

/// Near the measured lpflow_clkinvkapwr_4, one edge.
const INVERTER: [Edge; 1] = [Edge { rise: true, stage: 28.7, local: 1.2, process: [0.45, 0.29] }];
/// Two edges that part, as the latch's do: the rising launch has the larger
/// local ratio and the falling one the larger process ratio, so the table
/// takes the rising edge at distance 0 and the falling one far away.
const PARTED: [Edge; 2] = [
    Edge { rise: true, stage: 52.5, local: 4.1, process: [0.9, 0.6] },
    Edge { rise: false, stage: 116.5, local: 8.5, process: [4.1, 2.6] },
];

fn correlation(distance: f64) -> f64 {
    1.0 - 0.5 * (distance / 2000.0).min(1.0)
}

fn normal(random: &mut ChaCha8Rng) -> f64 {
    StandardNormal.sample(random)
}

/// The product's process-only chains of one seed and edge: 50 dies a depth,
/// each regressed on its two standardised terms by the product's estimator.
fn product_process(seed: u64, edge: &Edge, scale: f64) -> Vec<ChainFigure> {
    let mut random = ChaCha8Rng::seed_from_u64(seed * 2 + u64::from(edge.rise));
    let mut figures = Vec::new();
    for &depth in &FIT_DEPTHS {
        let n = depth as f64;
        let terms: Vec<Vec<f64>> = (0..2).map(|_| (0..50).map(|_| normal(&mut random)).collect()).collect();
        let values: Vec<f64> = (0..50)
            .map(|s| edge.stage * n + scale * n * (edge.process[0] * terms[0][s] + edge.process[1] * terms[1][s]) + JITTER_PS * normal(&mut random))
            .collect();
        let regressors: Vec<estimate::Regressor> = terms.iter().enumerate().map(|(k, t)| estimate::regressor(&format!("term{k}"), std::slice::from_ref(t)).unwrap()).collect();
        let found = estimate::estimate(&values, &regressors, &estimate::Settings { resamples: 20, seed }).unwrap();
        figures.push(ChainFigure {
            depth,
            launch_rise: edge.rise,
            samples: 50,
            regressors: 2,
            mean: edge.stage * n,
            sigma: found.sigma,
            spread: found.delta_spread,
            plain: found.plain,
            plain_spread: found.plain_bootstrap_spread,
            r_squared: found.r_squared,
        });
    }
    figures
}

/// Local chains of one edge as the product fits them, exact.
fn product_local(edge: &Edge) -> fit::DepthFit {
    let chains: Vec<ChainFigure> = FIT_DEPTHS
        .iter()
        .map(|&depth| {
            let sigma = edge.local * (depth as f64).sqrt();
            ChainFigure { depth, launch_rise: edge.rise, samples: 50, regressors: 4, mean: edge.stage * depth as f64, sigma, spread: 0.01 * sigma, plain: sigma, plain_spread: 0.1, r_squared: 0.99 }
        })
        .collect();
    fit::depth_fit(&chains, edge.rise).unwrap()
}

/// The written table of one seed, as the check reads it, and the product's
/// fit lines as the check reads them from its file.
fn written(edges: &[Edge], process: &[distance::ProcessFit]) -> (Derates, Vec<ProcessLine>) {
    let depths: Vec<usize> = (1..=16).collect();
    let local: Vec<fit::DepthFit> = edges.iter().map(product_local).collect();
    let found = distance::derates(&local, process, &depths, &TABLE_DISTANCES, &correlation).unwrap();
    let table = distance::table(&found, &depths, &TABLE_DISTANCES).unwrap();
    let lines = process
        .iter()
        .zip(&local)
        .map(|(p, l)| ProcessLine {
            launch_rise: p.launch_rise,
            g0: p.line.intercept,
            g1: p.line.slope,
            g0_variance: p.line.intercept_variance,
            g1_variance: p.line.slope_variance,
            covariance: p.line.covariance,
            m0: l.mean.intercept,
            m1: l.mean.slope,
            v0: l.variance.intercept,
            v1: l.variance.slope,
            v0_variance: l.variance.intercept_variance,
            v1_variance: l.variance.slope_variance,
            v_covariance: l.variance.covariance,
        })
        .collect();
    (Derates { depths: table.depths, distances: table.distances, early: table.early, late: table.late }, lines)
}

/// The check of one seed: 100 pairs of dies at depth 6 and 1750 um, each
/// edge's far die without and with a local draw less its reference die.
fn check_columns(seed: u64, edges: &[Edge]) -> Columns {
    let rho = correlation(POINT.1);
    let n = POINT.0 as f64;
    let mut random = ChaCha8Rng::seed_from_u64(1_000_000 + seed);
    let mut process = vec![Vec::new(); 4];
    let mut mismatch = vec![Vec::new(); edges.len()];
    let (mut far_with, mut with, mut without) = (vec![Vec::new(); edges.len()], vec![Vec::new(); edges.len()], vec![Vec::new(); edges.len()]);
    for s in 0..100 {
        let (r, f) = draw_pair(seed * 1000 + s, 2, rho);
        for k in 0..2 {
            process[k].push(f[k]);
            process[2 + k].push(r[k]);
        }
        for (k, edge) in edges.iter().enumerate() {
            let effect = |z: &[f64]| n * (edge.process[0] * z[0] + edge.process[1] * z[1]);
            let draw = normal(&mut random);
            mismatch[k].push(draw);
            let reference = edge.stage * n + effect(&r) + JITTER_PS * normal(&mut random);
            let far = edge.stage * n + effect(&f) + JITTER_PS * normal(&mut random);
            let local = edge.local * n.sqrt() * draw;
            without[k].push(far - reference);
            with[k].push(far + local - reference);
            far_with[k].push(far + local);
        }
    }
    Columns { terms: 2, process, mismatch, far_with, with, without }
}

/// Counts over seeds: the sound table inside its bounds, and the planted
/// copies outside.
fn counts(edges: &[Edge], seeds: u64, scale: f64) -> (usize, usize) {
    let z = epav::check::distance::quantile(0.025).unwrap();
    let rho = correlation(POINT.1);
    let (mut inside, mut caught) = (0, 0);
    for seed in 0..seeds {
        let process: Vec<distance::ProcessFit> = edges.iter().map(|e| process_fit(&product_process(seed, e, scale), e.rise).unwrap()).collect();
        let (table, lines) = written(edges, &process);
        let columns = check_columns(seed, edges);
        let figures: Vec<EdgeFigure> = edges.iter().enumerate().map(|(k, e)| edge_figure(&columns, k, e.rise, rho).unwrap()).collect();
        let compared = compare(&figures, &table, &lines, POINT, rho, z).unwrap();
        inside += usize::from(compared.variance_inside());
        caught += usize::from(compared.planted_caught());
    }
    (inside, caught)
}

/// A sound table and a sound check pass at the bounds' own rate, counted over
/// 400 seeds, and tables planted with the spatial variance doubled or halved
/// are caught at nearly every seed. With one figure the bounds sit at the
/// normal quantile 1.96; the sound count must not fall below the binomial
/// bound of 95% at 400 seeds (about 367).
#[test]
fn sound_pairs_pass_at_their_rate() {
    let (inside, caught) = counts(&INVERTER, SEEDS, 1.0);
    eprintln!("one edge: sound pairs inside their bounds at {inside} of {SEEDS} seeds; planted tables caught at {caught}");
    assert!(inside >= 367, "{inside} of {SEEDS}");
    assert!(caught as u64 >= SEEDS - 4, "{caught} of {SEEDS}");
}

/// The same where the edges part, as the latch's did at depth 3 and 750 um:
/// the table's rise from distance 0 then holds the two edges' local
/// difference, which the product's fits take out.
#[test]
fn parted_edges_pass_at_their_rate() {
    let process: Vec<distance::ProcessFit> = PARTED.iter().map(|e| process_fit(&product_process(0, e, 1.0), e.rise).unwrap()).collect();
    let local: Vec<fit::DepthFit> = PARTED.iter().map(product_local).collect();
    let found = distance::derates(&local, &process, &[POINT.0], &[0.0, 2000.0], &correlation).unwrap();
    assert!(found[0].launch_rise && !found[1].launch_rise, "the edges do not part: {found:?}");
    let (inside, caught) = counts(&PARTED, SEEDS, 1.0);
    eprintln!("parted edges: sound pairs inside their bounds at {inside} of {SEEDS} seeds; planted tables caught at {caught}");
    assert!(inside >= 367, "{inside} of {SEEDS}");
    assert!(caught as u64 >= SEEDS - 4, "{caught} of {SEEDS}");
}

/// A product whose process sigma is off by a factor whose square is 2 or 1/2
/// writes a table that the check finds outside its bounds at nearly every seed.
#[test]
fn scaled_process_sigma_fails() {
    for factor in [2f64.sqrt(), 0.5f64.sqrt()] {
        let (inside, _) = counts(&INVERTER, 100, factor);
        assert!(inside <= 2, "factor {factor}: inside at {inside} of 100 seeds");
    }
}

/// The kit's FET parameter file and the section's parameters, through the
/// project's set-up.
fn kit_parameters(tag: &str) -> (std::path::PathBuf, Vec<(String, String)>, epav::spice::Runner, std::path::PathBuf) {
    let root = root();
    let build = root.join("build/test").join(tag);
    let context = epav::flow::setup(root, &build, &root.join("cells/lpflow.toml")).expect("set-up");
    let includes: Vec<std::path::PathBuf> = context.section.includes.clone();
    let kit_file = epav::kit::process::fet_parameters(&includes).unwrap();
    let runner = epav::spice::Runner::new(&build).unwrap();
    (kit_file, context.section.params.clone(), runner, build)
}

/// The process terms' sigmas as ngspice evaluates the kit's expressions,
/// against the figures written in the kit's file, and a term that is not
/// linear in its draw refused.
#[test]
fn term_sigmas_by_hand() {
    let (kit_file, params, runner, build) = kit_parameters("term_sigmas");
    let terms: Vec<String> = ["sw_polycd", "sw_activecd", "sw_nsd_pw_cj"].map(String::from).to_vec();
    let found = epav::kit::process::term_sigmas(&kit_file, &params, &terms, &runner, &build).unwrap();
    // AGAUSS(0,1.5e-09,1) and AGAUSS(0,5e-09,1), and a GAUSS of nominal 0 that never moves
    assert!((found["sw_polycd"].sigma - 1.5e-9).abs() < 1e-21 && found["sw_polycd"].nominal == 0.0, "{found:?}");
    assert!((found["sw_activecd"].sigma - 5e-9).abs() < 1e-21);
    assert_eq!((found["sw_nsd_pw_cj"].nominal, found["sw_nsd_pw_cj"].sigma), (0.00135, 0.0));
    let error = epav::kit::process::term_sigmas(&kit_file, &params, &["sw_nw_rs_mult".to_string()], &runner, &build).unwrap_err();
    assert!(format!("{error:#}").contains("not linear"), "{error:#}");
}

/// A die file of the check, read back through ngspice, against the kit's
/// expressions worked by hand at the draws it fixed.
#[test]
fn die_file_terms_by_hand() {
    let (kit_file, params, runner, build) = kit_parameters("die_file");
    let text = std::fs::read_to_string(&kit_file).unwrap();
    let terms = epav::check::distance::process_terms(&text).unwrap();
    let draws: Vec<f64> = (0..terms.len()).map(|k| -1.5 + 0.37 * k as f64).collect();
    let die = build.join("die_file_terms.spice");
    std::fs::create_dir_all(&build).unwrap();
    std::fs::write(&die, epav::check::distance::die_text(&text, &draws, "die_file_terms_by_hand").unwrap()).unwrap();
    // with no draw left, ngspice gives each term's value at every step
    let found = epav::kit::process::term_sigmas(&die, &params, &terms, &runner, &build).unwrap();
    let draw = |name: &str| draws[terms.iter().position(|t| t == name).unwrap()];
    let value = |name: &str| found[name].nominal;
    assert!((value("sw_polycd") - 1.5e-9 * draw("sw_polycd")).abs() < 1e-21, "{}", value("sw_polycd"));
    assert!((value("sw_activecd") - 5e-9 * draw("sw_activecd")).abs() < 1e-21);
    assert!((value("sw_nw_rs_mult") - (1.0 + (0.12 * draw("sw_nw_rs_mult")).exp())).abs() < 1e-12);
    assert_eq!(value("sw_nsd_pw_cj"), 0.00135);
    assert!(terms.iter().all(|t| found[t].sigma == 0.0));
}


// ---------------------------------------------------------------------------
// The committed figures by hand
// ---------------------------------------------------------------------------

fn root() -> &'static std::path::Path {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Both launching edges' lines of a committed process fit file, as the
/// distance check reads them, under the header that the writer gives.
fn committed_fits(cell: &str) -> Vec<ProcessLine> {
    let path = root().join(format!("reports/aocv/{cell}.process-fit.tsv"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert_eq!(text.lines().next(), Some(epav::aocv::report::PROCESS_FIT_HEADER));
    let rows = epav::check::distance::parse_process(&text, cell).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
    assert_eq!(rows.len(), 2, "both launching edges");
    rows
}

/// The sample library's late and early derates at depth 6 and 1500 um, both
/// on the index, against 1 ± 3 sqrt(v_N + 2 (1 - rho) g_N²) / m_N worked from
/// the printed fits of both edges, the larger taken. On the fits of make check
/// at commit 1896c9e, doubling g_N moves the late derate by 0.040 at this point,
/// and the local-only figure lies 0.021 below it, both far past the tolerance.
#[test]
fn committed_distance_derate_by_hand() {
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
    let spec = epav::spec::read_spec(&root().join("spec/limits.toml")).unwrap();
    let rho = spec.aocv.correlation(1500.0);
    assert!((rho - 0.625).abs() < 1e-12, "rho(1500) {rho}");
    let n = 6.0;
    let ratios: Vec<f64> = committed_fits(cell)
        .iter()
        .map(|row| {
            let mean = row.m0 + n * row.m1;
            let variance = row.v0 + n * row.v1;
            let g = row.g0 + n * row.g1;
            3.0 * (variance + 2.0 * (1.0 - rho) * g * g).sqrt() / mean
        })
        .collect();
    let hand = ratios[0].max(ratios[1]);
    let written = epav::check::library::read_derates(&root().join("samples/epav_lpflow_clkinvkapwr_4.lib"), cell).unwrap();
    assert!(written.depths.contains(&6.0) && written.distances.contains(&1500.0), "{:?} {:?}", written.depths, written.distances);
    let (early, late) = written.interpolate(6.0, 1500.0).unwrap();
    assert!((late - (1.0 + hand)).abs() < 5e-4, "written late {late}, by hand {}", 1.0 + hand);
    assert!((early - (1.0 - hand)).abs() < 5e-4, "written early {early}, by hand {}", 1.0 - hand);
}

/// The rising launch's process slope g1 of lpflow_clkinvkapwr_4 (ps a stage)
/// against the die study's between-die slope standard deviation, the square
/// root of its variance interval in the committed die report. The interval
/// spans less than a factor of 2 either side of g1, so a doubled or halved
/// process sigma falls outside it.
#[test]
fn process_sigma_against_the_die_study() {
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
    let rise = committed_fits(cell).into_iter().find(|r| r.launch_rise).unwrap();
    let g1 = rise.g1;
    let report = std::fs::read_to_string(root().join("reports/dies.md")).unwrap();
    let line = report.lines().find(|l| l.starts_with("| between-die slope variance |")).expect("the die report's variance row");
    // | between-die slope variance | 2.405e-1 ps² (1.318e-1 to 5.616e-1) | not given |
    let cell_text = line.split('|').nth(2).unwrap();
    let inside = cell_text.split('(').nth(1).and_then(|s| s.split(')').next()).expect("an interval");
    let bounds: Vec<f64> = inside.split(" to ").map(|s| s.trim().parse::<f64>().expect(s)).collect();
    assert_eq!(bounds.len(), 2);
    let (low, high) = (bounds[0].sqrt(), bounds[1].sqrt());
    assert!(low < g1 && g1 < high, "g1 {g1} ps against the die study's {low} to {high} ps");
    assert!(2.0 * g1 > high && 0.5 * g1 < low, "the interval {low} to {high} would hold a factor of 2 on g1 {g1}");
}
