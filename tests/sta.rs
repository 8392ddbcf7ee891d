// ---------------------------------------------------------------------------
// sta.rs : OpenSTA runs of the AOCV derate script
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const TOLERANCE: f64 = 1e-5;
const STAGES: [&str; 4] = ["u1", "u2", "u3", "u4"];
const VARIABLES: [&str; 4] = ["EPAV_AOCV_LIBS", "EPAV_AOCV_NETLIST", "EPAV_AOCV_TOP", "EPAV_AOCV_DEPTH"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn scratch(tag: &str) -> PathBuf {
    let directory = std::env::temp_dir().join(format!("epav-sta-{}-{tag}", std::process::id()));
    std::fs::create_dir_all(&directory).unwrap();
    directory
}

// Factors as the case library prints them, to 6 decimals
fn late(depth: f64) -> f64 {
    ((1.0 + 0.12 / depth.sqrt()) * 1e6).round() / 1e6
}

fn early(depth: f64) -> f64 {
    ((1.0 - 0.12 / depth.sqrt()) * 1e6).round() / 1e6
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

struct Run {
    success: bool,
    text: String,
}

fn sta(script: &Path, variables: &[(&str, String)]) -> Run {
    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-exit"]).arg(script);
    for name in VARIABLES {
        command.env_remove(name);
    }
    command.envs(variables.iter().map(|(name, value)| (*name, value)));
    let output = command.output().expect("sta must be on PATH");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    Run { success: output.status.success(), text }
}

/// The script's own driver on the chain.
fn driver(library: &Path, depth: &str) -> Run {
    let variables = [
        ("EPAV_AOCV_LIBS", library.display().to_string()),
        ("EPAV_AOCV_NETLIST", case("aocv_chain.v").display().to_string()),
        ("EPAV_AOCV_TOP", "aocv_chain".to_string()),
        ("EPAV_AOCV_DEPTH", depth.to_string()),
    ];
    sta(&root().join("tcl/aocv.tcl"), &variables)
}

/// A session on the linked chain, with the procs defined, running body.
fn session(tag: &str, body: &str) -> Run {
    let directory = scratch(tag);
    let script = directory.join("session.tcl");
    let text = format!(
        "source {{{}}}\nread_liberty {{{}}}\nread_verilog {{{}}}\nlink_design aocv_chain\n{body}\n",
        root().join("tcl/aocv.tcl").display(),
        case("aocv_clkinvkapwr_4.lib").display(),
        case("aocv_chain.v").display(),
    );
    std::fs::write(&script, text).unwrap();
    let run = sta(&script, &[]);
    std::fs::remove_dir_all(&directory).unwrap();
    run
}

const REPORTS: &str = "report_checks -path_delay max -format full -digits 6 -unconstrained\n\
                       report_checks -path_delay min -format full -digits 6 -unconstrained";

// ---------------------------------------------------------------------------
// Reports
// ---------------------------------------------------------------------------

/// Stage delays and arrival at y of one report_checks path.
#[derive(Debug)]
struct Timing {
    kind: String,
    delays: BTreeMap<String, f64>,
    arrival: f64,
}

fn timings(text: &str) -> Vec<Timing> {
    let mut found = Vec::new();
    for chunk in text.split("Startpoint:").skip(1) {
        let mut timing = Timing { kind: String::new(), delays: BTreeMap::new(), arrival: f64::NAN };
        for line in chunk.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if let Some(kind) = line.trim().strip_prefix("Path Type: ") {
                timing.kind = kind.to_string();
            } else if line.contains("data arrival time") {
                timing.arrival = words[0].parse().unwrap();
            } else if let Some(stage) = words.get(3).and_then(|pin| pin.strip_suffix("/Y")) {
                timing.delays.insert(stage.to_string(), words[0].parse().unwrap());
            }
        }
        assert_eq!(timing.delays.len(), STAGES.len(), "stages in {chunk}");
        found.push(timing);
    }
    found
}

/// Instance, late and early from the script's printed lines.
fn applied(text: &str) -> Vec<(String, f64, f64)> {
    text.lines()
        .filter_map(|line| line.strip_prefix("aocv: "))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!((words[2], words[4], words[6]), ("depth", "late", "early"), "{line}");
            (words[0].to_string(), words[5].parse().unwrap(), words[7].parse().unwrap())
        })
        .collect()
}

fn baseline() -> Vec<Timing> {
    let run = session("baseline", REPORTS);
    assert!(run.success, "{}", run.text);
    let found = timings(&run.text);
    assert_eq!(found.len(), 2);
    found
}

fn assert_error(run: &Run, fragment: &str) {
    assert!(!run.success, "sta succeeded:\n{}", run.text);
    assert!(
        run.text.lines().any(|line| line.starts_with("Error:") && line.contains(fragment)),
        "no error naming '{fragment}':\n{}",
        run.text
    );
}

// ---------------------------------------------------------------------------
// Derated arrivals
// ---------------------------------------------------------------------------

/// Derating u2 alone moves each arrival by the factor less one times u2's own
/// delay, and leaves the other stages alone because slews are not derated.
#[test]
fn one_stage_by_hand() {
    let body = format!("{REPORTS}\nepav_aocv_derate [list {{{}}}] 3 u2\n{REPORTS}", case("aocv_clkinvkapwr_4.lib").display());
    let run = session("one", &body);
    assert!(run.success, "{}", run.text);
    let found = timings(&run.text);
    assert_eq!(found.len(), 4);

    for (kind, before, after, factor) in [("max", &found[0], &found[2], late(3.0)), ("min", &found[1], &found[3], early(3.0))] {
        assert_eq!((before.kind.as_str(), after.kind.as_str()), (kind, kind));
        let delay = before.delays["u2"];
        let moved = after.arrival - before.arrival;
        let expected = (factor - 1.0) * delay;
        println!(
            "{}: u2 {delay:.6} -> {:.6} ns, arrival {:.6} -> {:.6} ns, moved {moved:.6} ns, (factor {factor} - 1) x delay {expected:.6} ns",
            before.kind, after.delays["u2"], before.arrival, after.arrival
        );
        assert!((moved - expected).abs() <= TOLERANCE, "{}: moved {moved}, expected {expected}", before.kind);
        for stage in ["u1", "u3", "u4"] {
            assert!((after.delays[stage] - before.delays[stage]).abs() <= 1e-6, "{} {stage} changed", before.kind);
        }
    }
}

/// Every stage at depth 4 through the driver scales the whole path.
#[test]
fn every_stage_through_driver() {
    let base = baseline();
    let run = driver(&case("aocv_clkinvkapwr_4.lib"), "4");
    assert!(run.success, "{}", run.text);
    assert_eq!(applied(&run.text).len(), STAGES.len());

    let derated = timings(&run.text);
    for (kind, before, after, factor) in [("max", &base[0], &derated[0], late(4.0)), ("min", &base[1], &derated[1], early(4.0))] {
        assert_eq!((before.kind.as_str(), after.kind.as_str()), (kind, kind));
        let expected = before.delays.values().sum::<f64>() * factor;
        println!("{}: arrival {:.6} ns, stage sum x {factor} {expected:.6} ns", after.kind, after.arrival);
        assert!((after.arrival - expected).abs() <= TOLERANCE, "{}: {} against {expected}", after.kind, after.arrival);
    }
}

/// Depth 24 is an index point and depth 20 lies halfway from 16 to 24.
#[test]
fn index_point_and_interpolation() {
    let halfway = |factor: fn(f64) -> f64| factor(16.0) + (20.0 - 16.0) / (24.0 - 16.0) * (factor(24.0) - factor(16.0));
    for (depth, expected_late, expected_early) in [("24", late(24.0), early(24.0)), ("20", halfway(late), halfway(early))] {
        let run = driver(&case("aocv_clkinvkapwr_4.lib"), depth);
        assert!(run.success, "{}", run.text);
        let lines = applied(&run.text);
        let names: Vec<&str> = lines.iter().map(|(name, _, _)| name.as_str()).collect();
        assert_eq!(names, STAGES);
        for (name, late, early) in lines {
            assert!((late - expected_late).abs() <= 1e-9, "depth {depth} {name}: late {late}, expected {expected_late}");
            assert!((early - expected_early).abs() <= 1e-9, "depth {depth} {name}: early {early}, expected {expected_early}");
        }
    }
}

// ---------------------------------------------------------------------------
// Missing derates
// ---------------------------------------------------------------------------

#[test]
fn missing_parts_fail() {
    let library = case("aocv_clkinvkapwr_4.lib");
    assert_error(&driver(&case("pocv_clkinvkapwr_4.lib"), "4"), "names no ocv_derate_group");
    assert_error(&driver(&library, "0"), "depth 0 is outside the path_depth index 1 to 32");
    assert_error(&driver(&library, "33"), "depth 33 is outside the path_depth index 1 to 32");

    // A comma lost from the late values
    let directory = scratch("garbled");
    let garbled = directory.join("aocv_garbled.lib");
    let text = std::fs::read_to_string(&library).unwrap();
    assert!(text.contains("1.084853, 1.069282"));
    std::fs::write(&garbled, text.replacen("1.084853, 1.069282", "1.084853 1.069282", 1)).unwrap();
    let run = driver(&garbled, "4");
    std::fs::remove_dir_all(&directory).unwrap();
    assert_error(&run, "late values entry '1.084853 1.069282' is not a number");
}

/// The committed sample as the writer renders it: every instance takes the
/// derates that the check's own reader finds at the same depth.
#[test]
fn written_sample_read_at_depth() {
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
    let sample = root().join("samples/epav_lpflow_clkinvkapwr_4.lib");
    let (early, late) = epav::check::library::read_derates(&sample, cell).unwrap().at(3).unwrap();
    let run = driver(&sample, "3");
    assert!(run.success, "{}", run.text);
    let found = applied(&run.text);
    assert_eq!(found.len(), STAGES.len(), "{}", run.text);
    for (instance, applied_late, applied_early) in &found {
        assert!((applied_late - late).abs() < 1e-9 && (applied_early - early).abs() < 1e-9, "{instance}: {applied_late} {applied_early}");
    }
}
