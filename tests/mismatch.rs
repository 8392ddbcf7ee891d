// ---------------------------------------------------------------------------
// mismatch.rs : device sigmas and printed draws in ngspice
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use epav::deck::{Bench, Template};
use epav::kit::mismatch::{self, DeviceSigma, Variable};
use epav::kit::{self, Paths, Section, Subckt};
use epav::spice::Runner;

const CLKINV: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

struct Kit {
    paths: Paths,
    section: Section,
    runner: Runner,
    build: PathBuf,
}

fn kit(tag: &str) -> Kit {
    let spec = epav::spec::read_spec(&root().join("spec/limits.toml")).expect("spec");
    let paths = Paths::from_spec(&spec).expect("kit paths");
    let section = kit::read_section(&paths.models, "tt").expect("section tt");
    let build = root().join("build/test").join(tag);
    let runner = Runner::new(&build).expect("ngspice");
    Kit { paths, section, runner, build }
}

fn cell(kit: &Kit, name: &str) -> (Subckt, Vec<PathBuf>, Vec<Variable>) {
    let subckt = kit::read_subckt(&kit.paths.netlist, name).unwrap();
    let models = kit::include_set(&kit.section, &subckt.models()).unwrap();
    let variables = mismatch::variables(&subckt, &models, "xdut").unwrap();
    (subckt, models, variables)
}

fn sigma_of(sigmas: &BTreeMap<String, DeviceSigma>, key: &str) -> f64 {
    sigmas.get(key).unwrap_or_else(|| panic!("no {key} in {sigmas:?}")).sigma
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

// ---------------------------------------------------------------------------
// Variables and finger groups
// ---------------------------------------------------------------------------

#[test]
fn printed_variables_of_clkinv_and_latch() {
    let kit = kit("mismatch-variables");

    let (latch, _, variables) = cell(&kit, LATCH);
    assert_eq!(latch.devices.len(), 16);
    let delvto = variables.iter().filter(|v| v.name == "delvto").count();
    assert_eq!(delvto, 13);
    for name in ["vth0", "toxe", "voff"] {
        let special: Vec<&Variable> = variables.iter().filter(|v| v.name == name).collect();
        assert_eq!(special.len(), 3, "{name}");
        assert!(special.iter().all(|v| v.model == "sky130_fd_pr__special_nfet_01v8"));
    }
    assert_eq!(variables.len(), 13 + 3 * 3);
    let x2: Vec<&str> = variables.iter().filter(|v| v.device == "X2").map(|v| v.vector.as_str()).collect();
    assert_eq!(x2, vec![
        "@xdut.x2:sky130_fd_pr__special_nfet_01v8__model.1[toxe]",
        "@xdut.x2:sky130_fd_pr__special_nfet_01v8__model.1[vth0]",
        "@xdut.x2:sky130_fd_pr__special_nfet_01v8__model.1[voff]",
    ]);

    let (clkinv, _, variables) = cell(&kit, CLKINV);
    assert_eq!(variables.len(), 10);
    assert!(variables.iter().all(|v| v.name == "delvto"));
    let x2 = variables.iter().find(|v| v.device == "X2").unwrap();
    assert_eq!(x2.vector, "@m.xdut.x2.msky130_fd_pr__nfet_01v8[delvto]");
    assert_eq!(x2.geometry_key(), "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 delvto");
    let groups = mismatch::finger_groups(&clkinv);
    let sizes: Vec<usize> = groups.iter().map(Vec::len).collect();
    assert_eq!(sizes, vec![6, 4], "{groups:?}");
    assert!(groups[1].iter().all(|name| clkinv.devices.iter().any(|d| &d.name == name && d.model == "sky130_fd_pr__nfet_01v8")));
}

// ---------------------------------------------------------------------------
// Device sigmas
// ---------------------------------------------------------------------------

#[test]
fn device_sigmas_from_the_whole_expression() {
    let kit = kit("mismatch-sigmas");
    let (_, _, mut variables) = cell(&kit, CLKINV);
    variables.extend(cell(&kit, LATCH).2);
    let sigmas = mismatch::device_sigmas(&kit.section, &variables, &kit.runner, &kit.build).unwrap();

    // NMOS delvto with its geometry factors
    let (w, l) = (0.42f64, 0.15f64);
    let term = 3.356e-3 / (w * l).sqrt();
    let hand = term * (0.008 * 8.0 / l + 0.992) * (0.035 * 7.0 / w + 0.965) * (0.001 * 56.0 / (w * l) + 0.999);
    assert!((hand - 55.45e-3).abs() < 0.01e-3, "hand figure {hand}");
    let nmos = sigma_of(&sigmas, "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 delvto");
    assert!(relative(nmos, hand) <= 1e-3, "NMOS delvto sigma {nmos} V against {hand} V");
    assert!(relative(nmos, term) > 1e-3, "the term alone ({term} V) matches the printed sigma {nmos} V");

    // special FET model parameters
    let (w, l) = (0.36f64, 0.15f64);
    let root = (l * w).sqrt();
    for (name, slope) in [("vth0", 3.356e-3), ("voff", 0.007), ("toxe", 4.148e-9 * 3.443e-3)] {
        let key = format!("sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 {name}");
        let sigma = sigma_of(&sigmas, &key);
        assert!(sigma > 0.0 && relative(sigma, slope / root) <= 1e-6, "{key}: {sigma} against {}", slope / root);
    }
    for (key, value) in &sigmas {
        assert!(value.sigma.is_finite() && value.sigma > 0.0 && value.nominal.is_finite(), "{key}: {value:?}");
    }

    // copies differ only on AGAUSS lines
    let original = kit.section.includes.iter().find(|p| p.ends_with("continuous/models_fet.spice")).unwrap();
    let absolute: PathBuf = original.components().filter(|c| matches!(c, std::path::Component::Normal(_))).collect();
    let copy = std::fs::read_to_string(kit.build.join("kit/agauss").join(absolute)).unwrap();
    let original = std::fs::read_to_string(original).unwrap();
    assert_eq!(copy.split_inclusive('\n').count(), original.split_inclusive('\n').count());
    let mut changed = 0;
    for (a, b) in original.split_inclusive('\n').zip(copy.split_inclusive('\n')) {
        if a != b {
            assert!(a.to_ascii_lowercase().contains("agauss") && !a.trim_start().starts_with('*'), "{a}");
            changed += 1;
        }
    }
    assert!(changed > 0);
}

/// Every geometry of the listed cells, printed for the report.
#[test]
fn device_sigmas_of_the_listed_cells() {
    let kit = kit("mismatch-listed");
    let spec = epav::spec::read_spec(&root().join("spec/limits.toml")).unwrap();
    let mut variables = Vec::new();
    for name in spec.required() {
        variables.extend(cell(&kit, name).2);
    }
    let sigmas = mismatch::device_sigmas(&kit.section, &variables, &kit.runner, &kit.build).unwrap();
    for (key, value) in &sigmas {
        println!("{key:<52} nominal {:>14.6e}  sigma {:>14.6e}", value.nominal, value.sigma);
    }
    let stats = kit.runner.stats.lock().unwrap();
    println!("{} decks run, {} cached, {:.2} cpu-s", stats.runs, stats.cached, stats.cpu_seconds);
    assert_eq!(sigmas.len(), 2 + 4 + 3, "{sigmas:?}");
}

/// A made-up FET against its hand figure, and a variable that AGAUSS does not move.
#[test]
fn made_up_fet_and_a_flat_variable() {
    let build = root().join("build/test/mismatch-nokit");
    let runner = Runner::new(&build).unwrap();
    let section = kit::read_section(&root().join("tests/cases/nokit_mismatch.lib.spice"), "tt").unwrap();
    let text = ".subckt nokit_cell A Y\nX0 Y A 0 0 nokit_fet w=500000u l=200000u\nX1 Y A 0 0 nokit_flat w=500000u l=200000u\n.ends\n";
    let cell = kit::parse_subckt(text, "nokit_cell").unwrap();
    let models = kit::include_set(&section, &cell.models()).unwrap();
    let variables = mismatch::variables(&cell, &models, "xdut").unwrap();
    assert_eq!(variables.len(), 2);

    let sigmas = mismatch::device_sigmas(&section, &variables[..1], &runner, &build).unwrap();
    let hand = 2e-3 / (0.5f64 * 0.2).sqrt() * (0.5 / 0.2 + 1.0);
    let sigma = sigma_of(&sigmas, "nokit_fet w=0.5 l=0.2 delvto");
    assert!(relative(sigma, hand) <= 1e-9, "{sigma} against {hand}");
    let flat = mismatch::device_sigmas(&section, &variables, &runner, &build).unwrap_err().to_string();
    assert!(flat.contains("nokit_flat w=0.5 l=0.2 delvto: AGAUSS at 1 changes it by 0"), "{flat}");
}

#[test]
fn unknown_geometry_fails() {
    let kit = kit("mismatch-unknown");
    let (_, _, mut variables) = cell(&kit, CLKINV);
    variables[0].name = "vth0".into();
    assert!(mismatch::device_sigmas(&kit.section, &variables, &kit.runner, &kit.build).is_err());
    assert!(mismatch::device_sigmas(&kit.section, &[], &kit.runner, &kit.build).is_err());
}

// ---------------------------------------------------------------------------
// Printed draws
// ---------------------------------------------------------------------------

fn draws(kit: &Kit, subckt: &Subckt, models: &[PathBuf], variables: &[Variable], seed: u64) -> Vec<f64> {
    let bench = Bench {
        cell: subckt.name.clone(),
        netlist: subckt.text.clone(),
        ports: subckt.ports.clone(),
        models: models.to_vec(),
        files: kit::include_closure(models).unwrap(),
        drawn_once: PathBuf::new(),
        params: kit.section.params.clone(),
        supplies: vec![("KAPWR".into(), 1.8), ("VPWR".into(), 1.8), ("VPB".into(), 1.8), ("VGND".into(), 0.0), ("VNB".into(), 0.0)],
        vdd: 1.8,
        temperature: 25.0,
        templates: root().join("decks"),
    };
    let names: Vec<String> = (0..variables.len()).map(|i| format!("d{i}")).collect();
    let mut vectors = String::from("op\n");
    for (name, variable) in names.iter().zip(variables) {
        vectors += &format!("let {name} = {}\nprint {name}\n", variable.vector);
    }
    let fields = BTreeMap::from([
        ("cell", subckt.name.clone()),
        ("seed", seed.to_string()),
        ("models", epav::bench::models(&bench, epav::bench::Switches { process: 0, mismatch: 1 }, None).unwrap().text),
        ("netlist", subckt.text.clone()),
        ("temperature", bench.temperature.to_string()),
        ("supplies", bench.supplies_text()),
        ("inputs", "va A 0 0\n".to_string()),
        ("ports", subckt.ports.join(" ")),
        ("vectors", vectors),
    ]);
    let deck = Template::load(Path::new(&bench.templates), "op.sp").unwrap().fill(&fields).unwrap();
    let outcome = kit.runner.run(&deck, &bench.files, &names).unwrap();
    names.iter().map(|name| outcome.get(name).unwrap()).collect()
}

#[test]
fn printed_delvto_differs_between_seeds() {
    let kit = kit("mismatch-seeds");
    let (subckt, models, variables) = cell(&kit, CLKINV);
    let first = draws(&kit, &subckt, &models, &variables, 1);
    let second = draws(&kit, &subckt, &models, &variables, 2);
    for ((variable, a), b) in variables.iter().zip(&first).zip(&second) {
        assert!(a.is_finite() && b.is_finite() && *a != 0.0, "{}: {a} {b}", variable.vector);
        assert_ne!(a, b, "{} is the same under seeds 1 and 2", variable.vector);
    }
    let mut sorted = first.clone();
    sorted.sort_by(f64::total_cmp);
    sorted.dedup();
    assert_eq!(sorted.len(), first.len(), "two devices share a draw: {first:?}");
}
