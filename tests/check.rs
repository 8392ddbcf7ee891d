// ---------------------------------------------------------------------------
// check.rs : sigma check runs on the kit, a few samples each
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use epav::check::{self, draws, gate, reference, regression};
use epav::flow::{self, Setup};

const CLKINV: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn context(tag: &str, cells: &[&str]) -> Setup {
    let build = root().join("build/test").join(tag);
    let mut context = flow::setup(&root(), &build, &root().join("cells/lpflow.toml")).expect("set-up");
    context.cells.retain(|c| cells.contains(&c.name.as_str()));
    context
}

fn trial() -> PathBuf {
    root().join("tests/cases/check_trial")
}

fn table() -> draws::Table {
    draws::read_table(&root().join("tests/cases/device_draws.toml")).expect("draws table")
}

fn plan(context: &Setup, library_dir: &std::path::Path, table: &draws::Table) -> reference::CellPlan {
    let section = check::mismatch_section(context).unwrap();
    reference::plan(context, &context.cells[0], &section, table, library_dir).unwrap()
}

/// The mismatch section switches local mismatch on and process variation off.
#[test]
fn mismatch_section_switches() {
    let context = context("switches", &[CLKINV]);
    let section = check::mismatch_section(&context).unwrap();
    let value = |key: &str| section.params.iter().find(|(k, _)| k == key).map(|(_, v)| v.clone());
    assert_eq!(value("MC_MM_SWITCH").as_deref(), Some("1"));
    assert_eq!(value("MC_PR_SWITCH").as_deref(), Some("0"));
}

/// Sample decks print every device draw, the draws differ between samples,
/// and every point is measured; the regression runs on them.
#[test]
fn sample_decks_print_draws_and_measure_every_point() {
    let context = context("samples", &[CLKINV]);
    let table = table();
    let plan = plan(&context, &trial(), &table);
    assert!(plan.misses.is_empty(), "{:?}", plan.misses);
    // one arc, two edges, four points, one side state each
    assert_eq!(plan.edges.len(), 2);
    assert_eq!(plan.transients.len(), 8);
    assert_eq!(plan.variables.len(), 10);
    let samples = reference::run_samples(&context, &plan, 6, 2).unwrap();
    let first = samples[0].as_ref().unwrap();
    let second = samples[1].as_ref().unwrap();
    assert!(first.measures.iter().all(Result::is_ok), "{:?}", first.measures);
    for (a, b) in first.draws.iter().zip(&second.draws) {
        assert_ne!(a, b, "a device draw is the same in two sample decks");
    }
    let draws = reference::draws(&samples).unwrap();
    let (labels, columns) = regression::regressors(&draws, &plan.variables).unwrap();
    // four NMOS fingers and six PMOS fingers
    assert_eq!(labels.len(), 2, "{labels:?}");
    let series = reference::series(&plan, &samples, context.shipped.thresholds.slew_derate);
    for figure in &series {
        let values = figure.values.as_ref().unwrap();
        let fit = regression::fit(values, &columns).unwrap();
        assert!(fit.sigma > 0.0 && fit.sigma < 100.0, "{fit:?}");
        // delay follows the draws closely; a fast edge's transition hardly does
        if figure.what == epav::check::library::What::Delay {
            assert!(fit.r_squared > 0.9, "{fit:?}");
        }
    }
}

/// The latch's sample deck prints the special FET's binned model parameters.
#[test]
fn latch_deck_prints_special_fet_draws() {
    let context = context("latch", &[LATCH]);
    let table = table();
    let plan = plan(&context, &trial(), &table);
    assert!(plan.misses.is_empty(), "{:?}", plan.misses);
    assert!(plan.variables.iter().any(|v| v.vector.contains("special_nfet_01v8__model.1[vth0]")));
    let sample = reference::run_sample(&context, &plan, 0).unwrap();
    assert_eq!(sample.draws.len(), plan.variables.len());
    assert!(sample.measures.iter().all(Result::is_ok), "{:?}", sample.measures);
}

/// A deck fault voids every figure of the cell.
#[test]
fn deck_fault_fails_every_figure() {
    let context = context("fault", &[CLKINV]);
    let table = table();
    let mut plan = plan(&context, &trial(), &table);
    plan.models.text += ".include \"/nonexistent/nokit.spice\"\n";
    let samples = reference::run_samples(&context, &plan, 1, 1).unwrap();
    assert!(samples[0].is_err());
    let series = reference::series(&plan, &samples, 1.0);
    assert!(!series.is_empty() && series.iter().all(|s| s.values.is_err()));
}

/// An arc whose written library lacks a sigma table misses before any deck runs.
#[test]
fn missing_sigma_table_misses_its_arc() {
    let context = context("missing", &[CLKINV]);
    let folder = root().join("build/test/missing/lib");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(trial().join(format!("{CLKINV}.lib"))).unwrap();
    let start = text.find("ocv_sigma_cell_fall").unwrap();
    let line_start = text[..start].rfind('\n').unwrap() + 1;
    let end = start + text[start..].find("\n                }\n").unwrap() + "\n                }\n".len();
    std::fs::write(folder.join(format!("{CLKINV}.lib")), format!("{}{}", &text[..line_start], &text[end..])).unwrap();
    let table = table();
    let plan = plan(&context, &folder, &table);
    assert_eq!(plan.misses.len(), 1);
    assert!(plan.misses[0].1.contains("ocv_sigma_cell_fall"), "{:?}", plan.misses);
    assert!(plan.transients.is_empty());
    let found = gate::misses(&[], &[(CLKINV.to_string(), plan.misses[0].0.clone(), plan.misses[0].1.clone())], 1.5);
    assert_eq!(found.keys().next().unwrap(), &format!("{CLKINV} A->Y/combinational"));
    // no library at all
    let section = check::mismatch_section(&context).unwrap();
    assert!(reference::plan(&context, &context.cells[0], &section, &table, &root().join("build/test/missing/none")).is_err());
}

/// The whole check on made-up tables, a few samples: figures are measured and
/// compared, and the made-up tables miss on a value.
#[test]
fn check_of_made_up_tables_misses_on_a_value() {
    let context = context("whole", &[CLKINV]);
    let table = table();
    let trial = trial();
    let inputs = check::Inputs { context: &context, library_dir: &trial, sigma_dir: &trial, draws: &table, samples: 24, jobs: 2 };
    let checked = check::run(&inputs).unwrap();
    assert_eq!(checked.figures.len(), 16);
    assert!(checked.figures.iter().all(|f| f.result.is_ok()), "{:?}", checked.figures);
    assert!(checked.budget.is_ok(), "{:?}", checked.budget);
    let error_ps = context.spec.sigma.error_ps;
    let found = gate::misses(&checked.figures, &checked.planned_misses, error_ps);
    assert!(found.contains_key(&format!("{CLKINV} A->Y/combinational")), "{found:?}");
    assert!(found.values().all(|reason| reason.starts_with("worst error")), "{found:?}");
    let worst = &checked.figures[checked.worst.unwrap()];
    assert!(worst.result.as_ref().unwrap().error() > error_ps);
    // the budget needs the step figure
    let empty = root().join("build/test/whole/empty");
    std::fs::create_dir_all(&empty).unwrap();
    std::fs::copy(trial.join(format!("{CLKINV}.tsv")), empty.join(format!("{CLKINV}.tsv"))).unwrap();
    let inputs = check::Inputs { sigma_dir: &empty, ..inputs };
    assert!(check::run(&inputs).unwrap().budget.is_err());
}

/// Fresh draws of one cell's geometries held to the committed table.
#[test]
fn fresh_draws_hold_to_the_table() {
    let context = context("fresh", &[CLKINV]);
    let table = table();
    let rows = draws::rows(&context, 250, table.seed + 1, 2).unwrap();
    assert_eq!(rows.len(), 2);
    let found = draws::verify(&table, &rows).unwrap();
    assert!(found.iter().all(draws::Fresh::holds), "{found:?}");
}
