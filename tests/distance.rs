// ---------------------------------------------------------------------------
// distance.rs : the distance check on synthetic dies, over seeds
// ---------------------------------------------------------------------------

use epav::aocv::distance::{self, process_fit};
use epav::aocv::fit::{self, ChainFigure};
use epav::check::distance::{compare, correlated_fit, draw_pair, pair_covariance, EdgeFigure, ProcessLine};
use epav::check::library::Derates;
use epav::sigma::estimate;
use rand::SeedableRng;
use rand_chacha::ChaCha8Rng;
use rand_distr::{Distribution, StandardNormal};

const FIT_DEPTHS: [usize; 4] = [1, 2, 4, 8];
const TABLE_DISTANCES: [f64; 6] = [0.0, 250.0, 500.0, 1000.0, 1500.0, 2000.0];
const POINT: (usize, f64) = (6, 1750.0);
/// One stage's mean delay, local sigma and process slopes on two terms, ps,
/// near the measured lpflow_clkinvkapwr_4.
const STAGE_PS: f64 = 28.7;
const LOCAL_PS: f64 = 1.2;
const PROCESS_PS: [f64; 2] = [0.45, 0.29];
/// Step jitter of one simulated delay, ps.
const JITTER_PS: f64 = 0.03;
const SEEDS: u64 = 400;

fn correlation(distance: f64) -> f64 {
    1.0 - 0.5 * (distance / 2000.0).min(1.0)
}

fn normal(random: &mut ChaCha8Rng) -> f64 {
    StandardNormal.sample(random)
}

/// The product's process-only chains of one seed: 50 dies a depth, each
/// regressed on its two standardised terms by the product's estimator.
fn product_process(seed: u64, scale: f64) -> Vec<ChainFigure> {
    let mut random = ChaCha8Rng::seed_from_u64(seed);
    let mut figures = Vec::new();
    for &depth in &FIT_DEPTHS {
        let n = depth as f64;
        let terms: Vec<Vec<f64>> = (0..2).map(|_| (0..50).map(|_| normal(&mut random)).collect()).collect();
        let values: Vec<f64> = (0..50)
            .map(|s| STAGE_PS * n + scale * n * (PROCESS_PS[0] * terms[0][s] + PROCESS_PS[1] * terms[1][s]) + JITTER_PS * normal(&mut random))
            .collect();
        let regressors: Vec<estimate::Regressor> = terms.iter().enumerate().map(|(k, t)| estimate::regressor(&format!("term{k}"), std::slice::from_ref(t)).unwrap()).collect();
        let found = estimate::estimate(&values, &regressors, &estimate::Settings { resamples: 20, seed }).unwrap();
        figures.push(ChainFigure {
            depth,
            launch_rise: true,
            samples: 50,
            regressors: 2,
            mean: STAGE_PS * n,
            sigma: found.sigma,
            spread: found.delta_spread,
            plain: found.plain,
            plain_spread: found.plain_bootstrap_spread,
            r_squared: found.r_squared,
        });
    }
    figures
}

/// Local chains as the product fits them, exact.
fn product_local() -> fit::DepthFit {
    let chains: Vec<ChainFigure> = FIT_DEPTHS
        .iter()
        .map(|&depth| {
            let sigma = LOCAL_PS * (depth as f64).sqrt();
            ChainFigure { depth, launch_rise: true, samples: 50, regressors: 4, mean: STAGE_PS * depth as f64, sigma, spread: 0.01 * sigma, plain: sigma, plain_spread: 0.1, r_squared: 0.99 }
        })
        .collect();
    fit::depth_fit(&chains, true).unwrap()
}

/// The written table of one seed, as the check reads it.
fn written(process: &distance::ProcessFit) -> Derates {
    let depths: Vec<usize> = (1..=16).collect();
    let found = distance::derates(&[product_local()], std::slice::from_ref(process), &depths, &TABLE_DISTANCES, &correlation).unwrap();
    let table = distance::table(&found, &depths, &TABLE_DISTANCES).unwrap();
    Derates { depths: table.depths, distances: table.distances, early: table.early, late: table.late }
}

/// The check of one seed: 100 pairs of dies at depth 6 and 1750 um, far less
/// reference regressed on the four draws.
fn check_edge(seed: u64, scale: f64) -> EdgeFigure {
    let rho = correlation(POINT.1);
    let n = POINT.0 as f64;
    let mut random = ChaCha8Rng::seed_from_u64(1_000_000 + seed);
    let (mut far, mut reference) = (vec![Vec::new(); 2], vec![Vec::new(); 2]);
    let (mut with, mut without) = (Vec::new(), Vec::new());
    for s in 0..100 {
        let (r, f) = draw_pair(seed * 1000 + s, 2, rho);
        let process = |z: &[f64]| scale * n * (PROCESS_PS[0] * z[0] + PROCESS_PS[1] * z[1]);
        let local = LOCAL_PS * n.sqrt() * normal(&mut random);
        let spatial = process(&f) - process(&r) + JITTER_PS * normal(&mut random);
        without.push(spatial);
        with.push(spatial + local);
        for k in 0..2 {
            far[k].push(f[k]);
            reference[k].push(r[k]);
        }
    }
    let columns: Vec<Vec<f64>> = far.iter().chain(&reference).cloned().collect();
    let found = correlated_fit(&without, &columns, &pair_covariance(2, rho, 0)).unwrap();
    let total = 1.0 * (LOCAL_PS * LOCAL_PS * n + found.variance);
    EdgeFigure {
        launch_rise: true,
        samples: 100,
        regressors: 4,
        mean: STAGE_PS * n,
        sigma: total.sqrt(),
        sigma_spread: 0.05,
        plain: total.sqrt(),
        spatial: found.variance,
        spatial_spread: found.spread,
        plain_spatial: found.variance,
        r_squared: 0.99,
    }
}

fn line_of(process: &distance::ProcessFit) -> Vec<ProcessLine> {
    let local = product_local();
    let line = &process.line;
    vec![ProcessLine {
        launch_rise: true,
        g0: line.intercept,
        g1: line.slope,
        g0_variance: line.intercept_variance,
        g1_variance: line.slope_variance,
        covariance: line.covariance,
        m0: local.mean.intercept,
        m1: local.mean.slope,
    }]
}

/// A sound table and a sound check pass at the bounds' own rate, counted over
/// 400 seeds, and tables planted with the spatial variance doubled or halved
/// are caught at nearly every seed. With one figure the bounds sit at the
/// normal quantile 1.96; the sound count must not fall below the binomial
/// bound of 95% at 400 seeds (about 367).
#[test]
fn sound_pairs_pass_at_their_rate() {
    let z = epav::check::distance::quantile(0.025).unwrap();
    let rho = correlation(POINT.1);
    let mut inside = 0;
    let mut caught = 0;
    for seed in 0..SEEDS {
        let process = process_fit(&product_process(seed, 1.0), true).unwrap();
        let table = written(&process);
        let edge = check_edge(seed, 1.0);
        let compared = compare(&[edge], &table, &line_of(&process), POINT, rho, z).unwrap();
        inside += usize::from(compared.variance_inside());
        caught += usize::from(compared.planted_caught());
    }
    eprintln!("sound pairs inside their bounds at {inside} of {SEEDS} seeds; planted tables caught at {caught}");
    assert!(inside >= 367, "{inside} of {SEEDS}");
    assert!(caught as u64 >= SEEDS - 4, "{caught} of {SEEDS}");
}

/// A product whose process sigma is off by a factor whose square is 2 or 1/2
/// writes a table that the check finds outside its bounds at nearly every seed.
#[test]
fn scaled_process_sigma_fails() {
    let z = epav::check::distance::quantile(0.025).unwrap();
    let rho = correlation(POINT.1);
    for factor in [2f64.sqrt(), 0.5f64.sqrt()] {
        let mut outside = 0;
        for seed in 0..100 {
            let process = process_fit(&product_process(seed, factor), true).unwrap();
            let compared = compare(&[check_edge(seed, 1.0)], &written(&process), &line_of(&process), POINT, rho, z).unwrap();
            outside += usize::from(!compared.variance_inside());
        }
        assert!(outside >= 98, "factor {factor}: outside at {outside} of 100 seeds");
    }
}


/// The kit's FET parameter file and the section's parameters, through the
/// project's set-up.
fn kit_parameters(tag: &str) -> (std::path::PathBuf, Vec<(String, String)>, epav::spice::Runner, std::path::PathBuf) {
    let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let build = root.join("build/test").join(tag);
    let context = epav::flow::setup(&root, &build, &root.join("cells/lpflow.toml")).expect("set-up");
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
