// ---------------------------------------------------------------------------
// path.rs : OpenSTA on a two-stage path and the composed path sigma
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use epav::check::compose::{self, StagePoint};
use epav::check::path::PathReference;
use epav::kit::shipped;

const CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
const DEPTH: usize = 10;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn scratch(tag: &str) -> PathBuf {
    let directory = std::env::temp_dir().join(format!("epav-path-{}-{tag}", std::process::id()));
    std::fs::create_dir_all(&directory).unwrap();
    directory
}

/// The two-stage case path as the path check would hand it to OpenSTA.
fn two_stages() -> PathReference {
    PathReference {
        name: "two".into(),
        slew: 0.05,
        latch: false,
        stages: Vec::new(),
        launches: Vec::new(),
        samples: 0,
        cpu_seconds: 0.0,
        verilog: String::new(),
        launch: "a".into(),
        distance: None,
    }
}

fn sta(library: &Path, mode: &str) -> anyhow::Result<String> {
    epav::flow::sta_path(&root(), library, &case("path_two.v"), &case("path_two.placement"), &two_stages(), mode, DEPTH)
}

/// The case library with a text change, in a file of its own.
fn changed(tag: &str, change: impl Fn(&str) -> String) -> PathBuf {
    let text = std::fs::read_to_string(case("aocv_clkinvkapwr_4.lib")).unwrap();
    let path = scratch(tag).join("changed.lib");
    std::fs::write(&path, change(&text)).unwrap();
    path
}

fn point(instance: &str, output_rise: bool, slew: f64, load: f64) -> StagePoint {
    StagePoint { instance: instance.into(), cell: CELL.into(), input: "A".into(), output: "Y".into(), input_rise: !output_rise, output_rise, slew, load, delay: 0.0 }
}

/// The composition on two stages of the case library, worked from its tables.
/// Stage 1 rises at slew 0.03809175 ns, halfway from 0.0230506 to 0.0531329,
/// and load 0.012808555 pF, a grid point: ocv_sigma_cell_rise is the mean of
/// 0.00169008 and 0.002378394, 0.002034237 ns, and ocv_sigma_rise_transition
/// the mean of 0.00134774 and 0.001468757, 0.0014082485 ns. Stage 2 falls at
/// slew 0.070468175 ns, halfway from 0.0531329 to 0.08780345, and load
/// 0.0198068 pF: ocv_sigma_cell_fall is the mean of 0.002714573 and
/// 0.003334919, 0.003024746 ns, and cell_fall climbs from 0.05429146 to
/// 0.06669838 over 0.03467055 ns of slew, a slope of 0.3578518. Stage 1 adds
/// 0.002034237 + 0.0014082485 x 0.3578518 = 0.0025381813 ns and stage 2 its
/// delay sigma, so the path sigma is 0.0039486014 ns against 0.0036451623 ns
/// for the delay sigmas alone.
#[test]
fn composition_on_two_stages_by_hand() {
    let library = shipped::read(&case("aocv_clkinvkapwr_4.lib")).unwrap();
    let points = [point("u1", true, 0.03809175, 0.012808555), point("u2", false, 0.070468175, 0.0198068)];
    let sigmas: Vec<_> = points.iter().map(|p| compose::stage_sigma(&library, p).unwrap()).collect();
    assert!((sigmas[0].delay_sigma - 0.002034237).abs() < 1e-12);
    assert!((sigmas[0].transition_sigma - 0.0014082485).abs() < 1e-12);
    assert!((sigmas[1].delay_slope - 0.35785183679).abs() < 1e-9);
    assert!((sigmas[1].delay_sigma - 0.003024746).abs() < 1e-12);
    let composed = compose::compose(&sigmas).unwrap();
    assert!((composed.contributions[0] - 0.0025381813124).abs() < 1e-12);
    assert!((composed.sigma - 0.0039486013649).abs() < 1e-12, "{}", composed.sigma);
    assert!((composed.plain - 0.0036451623471).abs() < 1e-12, "{}", composed.plain);

    // a library without the stage's sigma tables gives no composition
    let bare = changed("bare-compose", strip_sigma);
    let bare = shipped::read(&bare).unwrap();
    let error = format!("{:#}", compose::stage_sigma(&bare, &points[0]).unwrap_err());
    assert!(error.contains("has no ocv_sigma_cell_rise"), "{error}");
}

fn strip_sigma(text: &str) -> String {
    let mut out = String::new();
    let mut skipping = false;
    for line in text.lines() {
        if line.trim_start().starts_with("ocv_sigma_") {
            skipping = true;
        }
        if !skipping {
            out += line;
            out += "\n";
        }
        if skipping && line.trim() == "}" {
            skipping = false;
        }
    }
    out
}

/// OpenSTA's POCV sigma of the two-stage path is the root sum of squares of
/// the two stage sigmas at the slews and loads it reports, and its derated
/// arrivals are the nominal ones times the case library's factors at depth 10.
#[test]
fn opensta_on_two_stages() {
    let library = case("aocv_clkinvkapwr_4.lib");
    let written = shipped::read(&library).unwrap();
    let derated = sta(&library, "derated").unwrap();
    let pocv = sta(&library, "pocv").unwrap();
    let reports = compose::parse_reports(&derated).unwrap();
    let arrivals = compose::parse_derated(&derated).unwrap();
    let variances = compose::parse_pocv(&pocv).unwrap();
    // the case library's factors, as it prints them
    let late = ((1.0 + 0.12 / (DEPTH as f64).sqrt()) * 1e6).round() / 1e6;
    let early = ((1.0 - 0.12 / (DEPTH as f64).sqrt()) * 1e6).round() / 1e6;
    for report in &reports {
        assert_eq!(report.stages.len(), 2);
        let sigmas: Vec<f64> = report.stages.iter().map(|p| compose::stage_sigma(&written, p).unwrap().delay_sigma).collect();
        let quadrature = sigmas.iter().map(|s| s * s).sum::<f64>().sqrt();
        let found = variances[&report.end_rise];
        assert!((found.sigma - quadrature).abs() < 2e-7, "OpenSTA {} against {quadrature}", found.sigma);
        assert!((found.mean - report.arrival).abs() < 2e-7, "POCV mean {} against nominal {}", found.mean, report.arrival);
        let (lowest, highest) = arrivals[&report.end_rise];
        assert!((highest - late * report.arrival).abs() < 2e-7, "late {highest} against {}", late * report.arrival);
        assert!((lowest - early * report.arrival).abs() < 2e-7, "early {lowest} against {}", early * report.arrival);
    }
}

/// Both runs fail on a library lacking the sigma tables or the derates.
#[test]
fn missing_tables_fail() {
    let bare = changed("bare", strip_sigma);
    let no_derates = changed("no-derates", |text| text.replace("        ocv_derate_group : \"epav_lpflow_clkinvkapwr_4\";\n", ""));
    for mode in ["derated", "pocv"] {
        let error = format!("{:#}", sta(&bare, mode).unwrap_err());
        assert!(error.contains("has no ocv_sigma_cell_rise"), "{mode}: {error}");
        let error = format!("{:#}", sta(&no_derates, mode).unwrap_err());
        assert!(error.contains("names no ocv_derate_group"), "{mode}: {error}");
    }
}

/// The gates of a two-stage path against made-up ngspice figures. On two
/// stages the depth-10 factors and the path sigma cannot both match one
/// mean and sigma, so each gate is held on figures of its own, scaled so
/// that the model lies just inside and just past its limit on either side.
/// A simulated path of other cells, or another POCV quantile, fails outright.
#[test]
fn gates_on_two_stages() {
    use epav::check::aocv::Reference;
    use epav::check::path::{evaluate, Launch, Limits, StageLabel};

    let library = case("aocv_clkinvkapwr_4.lib");
    let written = shipped::read(&library).unwrap();
    let derated = sta(&library, "derated").unwrap();
    let pocv = sta(&library, "pocv").unwrap();
    let ps = written.time_unit_ns * 1e3;
    let reports = compose::parse_reports(&derated).unwrap();
    let arrivals = compose::parse_derated(&derated).unwrap();
    let variances = compose::parse_pocv(&pocv).unwrap();
    let limits = Limits { error_pct: 10.0, sigma_error_pct: 20.0 };

    // made-up ngspice figures from each launch's OpenSTA figures
    let reference = |figures: &dyn Fn(bool) -> (f64, f64)| {
        let mut path = two_stages();
        path.stages = vec![StageLabel { cell: CELL.into(), input: "A".into(), output: "Y".into(), timing_type: "combinational".into() }; 2];
        for launch_rise in [true, false] {
            let (mean, sigma) = figures(launch_rise);
            let figure = Reference { launch_rise, samples: 200, regressors: 4, mean, sigma, spread: 0.01, plain: sigma, interval: (0.9 * sigma, 1.1 * sigma), r_squared: 0.99 };
            path.launches.push(Launch { launch_rise, output_rise: launch_rise, nominal: mean, step: 1e-12, reference: figure });
        }
        path
    };
    let verdict = |path: &PathReference, gate: usize| -> Vec<String> {
        evaluate(path, &derated, &pocv, &written, &limits).unwrap().iter().map(|f| f.gates[gate].verdict()).collect()
    };
    let composed = |rise: bool| {
        let report = reports.iter().find(|r| r.end_rise == rise).unwrap();
        let sigmas: Vec<_> = report.stages.iter().map(|p| compose::stage_sigma(&written, p).unwrap()).collect();
        compose::compose(&sigmas).unwrap().sigma * ps
    };

    // the model's error against a reference scaled by 1 / (1 + error)
    let steps = |limit: f64| [(0.99 * limit, "pass"), (1.01 * limit, "MISS"), (-0.99 * limit, "pass"), (-1.01 * limit, "MISS")];

    // derated: mean and sigma whose mean +- 3 sigma are the derated arrivals
    for (error, expected) in steps(0.10) {
        let path = reference(&|rise| {
            let (early, late) = arrivals[&rise];
            let scale = 1.0 / (1.0 + error);
            (scale * 0.5 * (early + late) * ps, scale * (late - early) * ps / 6.0)
        });
        assert_eq!(verdict(&path, 0), [expected, expected], "derated late at {error}");
        assert_eq!(verdict(&path, 1), [expected, expected], "derated early at {error}");
    }
    // POCV: OpenSTA's own mean and sigma
    for (error, expected) in steps(0.10) {
        let path = reference(&|rise| (variances[&rise].mean * ps / (1.0 + error), variances[&rise].sigma * ps / (1.0 + error)));
        assert_eq!(verdict(&path, 2), [expected, expected], "POCV at {error}");
    }
    // the composed sigma
    for (error, expected) in steps(0.20) {
        let path = reference(&|rise| (variances[&rise].mean * ps, composed(rise) / (1.0 + error)));
        assert_eq!(verdict(&path, 3), [expected, expected], "composed sigma at {error}");
    }

    let sound = reference(&|rise| (variances[&rise].mean * ps, composed(rise)));
    let mut other = sound.clone();
    other.stages[1].cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1".into();
    assert!(format!("{:#}", evaluate(&other, &derated, &pocv, &written, &limits).unwrap_err()).contains("not the simulated"));
    let quantile = pocv.replace("quantile 3", "quantile 2");
    assert!(format!("{:#}", evaluate(&sound, &derated, &quantile, &written, &limits).unwrap_err()).contains("quantile"));
}
