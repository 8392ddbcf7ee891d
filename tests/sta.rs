// ---------------------------------------------------------------------------
// sta.rs : OpenSTA runs of the AOCV derate script
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const TOLERANCE: f64 = 1e-5;
const STAGES: [&str; 4] = ["u1", "u2", "u3", "u4"];
const VARIABLES: [&str; 5] = ["EPAV_AOCV_LIBS", "EPAV_AOCV_NETLIST", "EPAV_AOCV_TOP", "EPAV_AOCV_DEPTH", "EPAV_AOCV_PLACEMENT"];
const DISTANCE_LIBRARY: &str = "nokit_aocv_distance.lib";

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

/// A netlist, its top and its placement table.
struct Design {
    netlist: PathBuf,
    top: &'static str,
    placement: PathBuf,
}

fn chain() -> Design {
    Design { netlist: case("aocv_chain.v"), top: "aocv_chain", placement: case("aocv_chain.placement") }
}

fn nokit_chain() -> Design {
    Design { netlist: case("nokit_chain.v"), top: "nokit_chain", placement: case("nokit_chain.placement") }
}

/// The script's own driver on the chain.
fn driver(library: &Path, depth: &str) -> Run {
    driver_on(&chain(), library, depth)
}

fn driver_on(design: &Design, library: &Path, depth: &str) -> Run {
    let variables = [
        ("EPAV_AOCV_LIBS", library.display().to_string()),
        ("EPAV_AOCV_NETLIST", design.netlist.display().to_string()),
        ("EPAV_AOCV_TOP", design.top.to_string()),
        ("EPAV_AOCV_DEPTH", depth.to_string()),
        ("EPAV_AOCV_PLACEMENT", design.placement.display().to_string()),
    ];
    sta(&root().join("tcl/aocv.tcl"), &variables)
}

/// A session on the linked chain, with the procs defined, running body.
fn session(tag: &str, body: &str) -> Run {
    session_on(tag, &chain().netlist, "aocv_chain", &case("aocv_clkinvkapwr_4.lib"), body)
}

fn session_on(tag: &str, netlist: &Path, top: &str, library: &Path, body: &str) -> Run {
    let directory = scratch(tag);
    let script = directory.join("session.tcl");
    let text = format!(
        "source {{{}}}\nread_liberty {{{}}}\nread_verilog {{{}}}\nlink_design {top}\n{body}\n",
        root().join("tcl/aocv.tcl").display(),
        library.display(),
        netlist.display(),
    );
    std::fs::write(&script, text).unwrap();
    let run = sta(&script, &[]);
    std::fs::remove_dir_all(&directory).unwrap();
    run
}

/// A copy of a case file with one text change, which must apply.
fn changed(directory: &Path, tag: &str, name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(case(name)).unwrap();
    assert!(text.contains(from), "{name} has no '{from}'");
    let path = directory.join(format!("{tag}-{name}"));
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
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

fn timings(text: &str, stages: usize) -> Vec<Timing> {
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
        assert_eq!(timing.delays.len(), stages, "stages in {chunk}");
        found.push(timing);
    }
    found
}

/// One instance's derates as the script prints them.
#[derive(Debug)]
struct Applied {
    instance: String,
    distance: f64,
    late: f64,
    early: f64,
}

fn applied(text: &str) -> Vec<Applied> {
    text.lines()
        .filter_map(|line| line.strip_prefix("aocv: "))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!((words[2], words[4], words[6], words[8]), ("depth", "distance", "late", "early"), "{line}");
            Applied { instance: words[0].to_string(), distance: words[5].parse().unwrap(), late: words[7].parse().unwrap(), early: words[9].parse().unwrap() }
        })
        .collect()
}

/// Start, end and distance of each path as the script prints them.
fn distances(text: &str) -> Vec<(String, String, f64)> {
    text.lines()
        .filter_map(|line| line.strip_prefix("aocv distance: "))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!((words.len(), words[1], words[4]), (5, "to", "um"), "{line}");
            (words[0].to_string(), words[2].to_string(), words[3].parse().unwrap())
        })
        .collect()
}

fn baseline() -> Vec<Timing> {
    let run = session("baseline", REPORTS);
    assert!(run.success, "{}", run.text);
    let found = timings(&run.text, STAGES.len());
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
    let body = format!(
        "{REPORTS}\nepav_aocv_derate [list {{{}}}] 3 {{{}}} u2\n{REPORTS}",
        case("aocv_clkinvkapwr_4.lib").display(),
        chain().placement.display()
    );
    let run = session("one", &body);
    assert!(run.success, "{}", run.text);
    let found = timings(&run.text, STAGES.len());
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
    assert_eq!(distances(&run.text), [("a".to_string(), "y".to_string(), 40.0)]);

    let derated = timings(&run.text, STAGES.len());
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
        let names: Vec<&str> = lines.iter().map(|line| line.instance.as_str()).collect();
        assert_eq!(names, STAGES);
        for Applied { instance, late, early, .. } in lines {
            assert!((late - expected_late).abs() <= 1e-9, "depth {depth} {instance}: late {late}, expected {expected_late}");
            assert!((early - expected_early).abs() <= 1e-9, "depth {depth} {instance}: early {early}, expected {expected_early}");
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

/// The committed sample as the writer renders it: every instance of the chain,
/// whose placement spans 40 um in a row, takes the derates that the check's own
/// reader interpolates at depth 3 and 40 um, between the index's 0 and 250 um
/// and apart from the figures at distance 0.
#[test]
fn written_sample_read_at_depth() {
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
    let sample = root().join("samples/epav_lpflow_clkinvkapwr_4.lib");
    let written = epav::check::library::read_derates(&sample, cell).unwrap();
    let (early, late) = written.interpolate(3.0, 40.0).unwrap();
    let (early_0, late_0) = written.at(3).unwrap();
    assert!(late - late_0 > 1e-5 && early_0 - early > 1e-5, "{late} {late_0} {early} {early_0}");
    let run = driver(&sample, "3");
    assert!(run.success, "{}", run.text);
    let found = applied(&run.text);
    assert_eq!(found.len(), STAGES.len(), "{}", run.text);
    for line in &found {
        assert_eq!(line.distance, 40.0, "{line:?}");
        assert!((line.late - late).abs() < 1e-9 && (line.early - early).abs() < 1e-9, "{line:?}");
    }
}

// ---------------------------------------------------------------------------
// Depth by distance
// ---------------------------------------------------------------------------

/// Factors of the made-up library's cells read through the script's lookup,
/// one (cell, depth, distance, late, early) a line.
fn lookups(tag: &str, library: &Path, points: &[(&str, &str, &str)]) -> Run {
    let mut body = String::from(
        r#"proc factor {derates cell depth distance} {
    set entry [dict get $derates nokit_aocv_distance $cell]
    set late  [dict get $entry late]
    set early [dict get $entry early]
    if {[catch {list [epav_aocv_at $late $depth $distance] [epav_aocv_at $early $depth $distance]} found]} {
        puts "Error: $found"
        exit 1
    }
    puts "factor: $cell $depth $distance $found"
}
"#,
    );
    body += &format!("set derates [epav_aocv_read [list {{{}}}]]\n", library.display());
    for (cell, depth, distance) in points {
        body += &format!("factor $derates {cell} {depth} {distance}\n");
    }
    session_on(tag, &case("nokit_chain.v"), "nokit_chain", library, &body)
}

/// nokit_inv's table, depths 1, 2, 4, 8 down and distances 0, 250, 1000 um
/// across:
///
///   late   1.100 1.130 1.190    early  0.900 0.872 0.815
///          1.070 1.094 1.151           0.930 0.908 0.863
///          1.050 1.071 1.122           0.950 0.931 0.884
///          1.030 1.052 1.097           0.970 0.949 0.906
///
/// Depth 3 and 100 um lie off the grid on both axes, halfway from depth 2 to
/// 4 and 0.4 of the way from 0 to 250 um. Late is 1.070 + 0.4 x 0.024 =
/// 1.0796 at depth 2 and 1.050 + 0.4 x 0.021 = 1.0584 at depth 4, so 1.0690;
/// early is 0.930 - 0.4 x 0.022 = 0.9212 and 0.950 - 0.4 x 0.019 = 0.9424,
/// so 0.9318.
///
/// Depth 6 and 700 um lie in the last interval of each axis, halfway from
/// depth 4 to 8 and 450/750 = 0.6 of the way from 250 to 1000 um. Late is
/// 1.071 + 0.6 x 0.051 = 1.1016 and 1.052 + 0.6 x 0.045 = 1.0790, so 1.0903;
/// early is 0.931 - 0.6 x 0.047 = 0.9028 and 0.949 - 0.6 x 0.043 = 0.9232,
/// so 0.9130.
///
/// Past 1000 um the last column holds, so depth 6 at 1500 um is the 1000 um
/// figure, late (1.122 + 1.097) / 2 = 1.1095 and early (0.884 + 0.906) / 2
/// = 0.8950. Grid points return their own entries.
///
/// nokit_buf's one-axis table (late 1.080, 1.060, 1.045, 1.030 and early
/// 0.920, 0.940, 0.955, 0.970 at depths 1, 2, 4, 8) gives depth 3 as late
/// 1.0525 and early 0.9475 at any distance.
#[test]
fn distance_interpolation_by_hand() {
    let expected = [
        ("nokit_inv", "3", "100", 1.0690, 0.9318),
        ("nokit_inv", "6", "700", 1.0903, 0.9130),
        ("nokit_inv", "6", "1500", 1.1095, 0.8950),
        ("nokit_inv", "6", "1000", 1.1095, 0.8950),
        ("nokit_inv", "8", "0", 1.030, 0.970),
        ("nokit_inv", "1", "1000", 1.190, 0.815),
        ("nokit_inv", "4", "250", 1.071, 0.931),
        ("nokit_buf", "3", "0", 1.0525, 0.9475),
        ("nokit_buf", "3", "5000", 1.0525, 0.9475),
        ("nokit_buf", "8", "700", 1.030, 0.970),
    ];
    let points: Vec<(&str, &str, &str)> = expected.iter().map(|(cell, depth, distance, _, _)| (*cell, *depth, *distance)).collect();
    let run = lookups("lookup", &case(DISTANCE_LIBRARY), &points);
    assert!(run.success, "{}", run.text);

    let found: Vec<Vec<&str>> = run.text.lines().filter_map(|line| line.strip_prefix("factor: ")).map(|line| line.split_whitespace().collect()).collect();
    assert_eq!(found.len(), expected.len(), "{}", run.text);
    for (words, (cell, depth, distance, late, early)) in found.iter().zip(expected) {
        assert_eq!(words[..3], [cell, depth, distance]);
        let (found_late, found_early): (f64, f64) = (words[3].parse().unwrap(), words[4].parse().unwrap());
        println!("{cell} depth {depth} at {distance} um: late {found_late} against {late}, early {found_early} against {early}");
        assert!((found_late - late).abs() < 1e-12, "{cell} {depth} {distance}: late {found_late}, expected {late}");
        assert!((found_early - early).abs() < 1e-12, "{cell} {depth} {distance}: early {found_early}, expected {early}");
    }
}

/// nokit_chain.placement puts a at (-50, 100) and u1, u2, u3 inside x -50
/// to 250 and y 100 to 500 um, a 300 by 400 um box whose diagonal is 500 um;
/// the end port y lies far outside and must not count. At depth 2 and 500 um,
/// a third of the way from 250 to 1000 um, late is 1.094 + 0.057 / 3 = 1.113
/// and early 0.908 - 0.045 / 3 = 0.893, so every stage of the chain, and
/// the arrival at y, scales by those.
#[test]
fn placement_box_by_hand() {
    let library = case(DISTANCE_LIBRARY);
    let design = nokit_chain();
    let nominal = session_on("nokit-nominal", &design.netlist, design.top, &library, REPORTS);
    assert!(nominal.success, "{}", nominal.text);
    let base = timings(&nominal.text, 3);

    let run = driver_on(&design, &library, "2");
    assert!(run.success, "{}", run.text);
    assert_eq!(distances(&run.text), [("a".to_string(), "y".to_string(), 500.0)]);
    let lines = applied(&run.text);
    assert_eq!(lines.iter().map(|line| line.instance.as_str()).collect::<Vec<_>>(), ["u1", "u2", "u3"]);
    for line in &lines {
        assert_eq!(line.distance, 500.0, "{line:?}");
        assert!((line.late - 1.113).abs() < 1e-12 && (line.early - 0.893).abs() < 1e-12, "{line:?}");
    }

    let derated = timings(&run.text, 3);
    for (kind, before, after, factor) in [("max", &base[0], &derated[0], 1.113), ("min", &base[1], &derated[1], 0.893)] {
        assert_eq!((before.kind.as_str(), after.kind.as_str()), (kind, kind));
        let expected = before.arrival * factor;
        println!("{kind}: nominal {:.6} ns x {factor} = {expected:.6} ns, derated {:.6} ns", before.arrival, after.arrival);
        assert!((after.arrival - expected).abs() <= TOLERANCE, "{kind}: {} against {expected}", after.arrival);
    }
}

/// The placement that epav path writes for a latch launch at 300 um, on a
/// netlist of the form its Verilog takes. OpenSTA starts the timed paths at
/// the latch itself, so they span u1 at the origin and the rest at
/// (300/√2, 300/√2); the paths from the enable and data ports end on u1 and
/// time no cell.
#[test]
fn latch_placement_as_written() {
    use epav::check::path::{placement, PathReference, StageLabel};
    let label = StageLabel { cell: "nokit_inv".into(), input: "A".into(), output: "Y".into(), timing_type: "combinational".into() };
    let reference = PathReference {
        name: "nokit_latch".into(),
        slew: 0.05,
        latch: true,
        stages: vec![label; 3],
        launches: Vec::new(),
        samples: 0,
        cpu_seconds: 0.0,
        verilog: String::new(),
        launch: "gate".into(),
        distance: None,
    };
    let directory = scratch("latch");
    let table = directory.join("nokit_latch.placement");
    std::fs::write(&table, placement(&reference, 300.0).unwrap()).unwrap();
    let body = format!(
        "create_clock -name launch -period 100 [get_ports gate]\nset_clock_transition 0.05 [get_clocks launch]\nepav_aocv_derate [list {{{}}}] 3 {{{}}}",
        case(DISTANCE_LIBRARY).display(),
        table.display()
    );
    let run = session_on("latch-run", &case("nokit_latch.v"), "nokit_latch", &case(DISTANCE_LIBRARY), &body);
    std::fs::remove_dir_all(&directory).unwrap();
    assert!(run.success, "{}", run.text);

    let mut paths = distances(&run.text);
    paths.sort_by(|a, b| (&a.0, &a.1).cmp(&(&b.0, &b.1)));
    let ends: Vec<(&str, &str)> = paths.iter().map(|(start, end, _)| (start.as_str(), end.as_str())).collect();
    assert_eq!(ends, [("d", "u1/D"), ("gate", "u1/GATE"), ("u1/Q", "uload/X"), ("u1/Q", "y")]);
    for (start, end, distance) in &paths {
        let wanted = if start == "u1/Q" { 300.0 } else { 0.0 };
        assert!((distance - wanted).abs() < 1e-6, "{start} to {end}: {distance}");
    }
    let lines = applied(&run.text);
    assert_eq!(lines.len(), 4);
    assert!(lines.iter().all(|line| (line.distance - 300.0).abs() < 1e-6), "{lines:?}");
}

/// The placement that epav path writes for a port launch at 750 um, passed
/// to tcl/path.tcl by the flow on the two-stage case path.
#[test]
fn port_placement_through_path_script() {
    use epav::check::path::{placement, PathReference, StageLabel};
    let library = case("aocv_clkinvkapwr_4.lib");
    let label = StageLabel { cell: "sky130_fd_sc_hd__lpflow_clkinvkapwr_4".into(), input: "A".into(), output: "Y".into(), timing_type: "combinational".into() };
    let reference = PathReference {
        name: "two".into(),
        slew: 0.05,
        latch: false,
        stages: vec![label; 2],
        launches: Vec::new(),
        samples: 0,
        cpu_seconds: 0.0,
        verilog: String::new(),
        launch: "a".into(),
        distance: None,
    };
    let directory = scratch("port");
    let table = directory.join("two.placement");
    std::fs::write(&table, placement(&reference, 750.0).unwrap()).unwrap();
    let derated = epav::flow::sta_path(&root(), &library, &case("path_two.v"), &table, &reference, "derated", 10);
    let pocv = epav::flow::sta_path(&root(), &library, &case("path_two.v"), &table, &reference, "pocv", 10);
    std::fs::remove_dir_all(&directory).unwrap();
    let derated = derated.unwrap();
    pocv.unwrap();

    let mut paths = distances(&derated);
    paths.sort_by(|a, b| a.1.cmp(&b.1));
    assert_eq!(paths.iter().map(|(start, end, _)| (start.as_str(), end.as_str())).collect::<Vec<_>>(), [("a", "uload/Y"), ("a", "y")]);
    assert!(paths.iter().all(|(_, _, distance)| (distance - 750.0).abs() < 1e-6), "{paths:?}");
    let lines = applied(&derated);
    assert_eq!(lines.iter().map(|line| line.instance.as_str()).collect::<Vec<_>>(), ["u1", "u2", "uload"]);
    assert!(lines.iter().all(|line| (line.distance - 750.0).abs() < 1e-6), "{lines:?}");
}

// ---------------------------------------------------------------------------
// Faults
// ---------------------------------------------------------------------------

#[test]
fn placement_faults_fail() {
    let library = case(DISTANCE_LIBRARY);
    let directory = scratch("placement");
    let with = |placement: PathBuf| Design { placement, ..nokit_chain() };
    let table = "nokit_chain.placement";

    let missing = changed(&directory, "missing", table, "u2   100  500\n", "");
    assert_error(&driver_on(&with(missing), &library, "2"), "instance u2 on the path a to y is not in the placement");
    let start = changed(&directory, "start", table, "a    -50  100\n", "");
    assert_error(&driver_on(&with(start), &library, "2"), "startpoint a of the path a to y is not in the placement");
    let garbled = changed(&directory, "garbled", table, "u2   100  500", "u2   1O0  500");
    assert_error(&driver_on(&with(garbled), &library, "2"), "line 5 is not NAME X_UM Y_UM: u2   1O0  500");
    let short = changed(&directory, "short", table, "u2   100  500", "u2   100");
    assert_error(&driver_on(&with(short), &library, "2"), "line 5 is not NAME X_UM Y_UM");
    let twice = changed(&directory, "twice", table, "y   2000 2000", "u1  250  100");
    assert_error(&driver_on(&with(twice), &library, "2"), "places u1 a second time");

    // u1 drives both ends, 50 um away on one path and 100 um on the other
    let fork = directory.join("nokit_fork.placement");
    std::fs::write(&fork, "a   0   0\nu1  0   0\nu2  30  40\nu3  60  80\n").unwrap();
    let design = Design { netlist: case("nokit_fork.v"), top: "nokit_fork", placement: fork };
    assert_error(&driver_on(&design, &library, "2"), "instance u1 is on the path a to far at 100.000000 um and the path a to near at 50.000000 um");

    let unset = sta(
        &root().join("tcl/aocv.tcl"),
        &[
            ("EPAV_AOCV_LIBS", library.display().to_string()),
            ("EPAV_AOCV_NETLIST", case("nokit_chain.v").display().to_string()),
            ("EPAV_AOCV_TOP", "nokit_chain".to_string()),
            ("EPAV_AOCV_DEPTH", "2".to_string()),
        ],
    );
    std::fs::remove_dir_all(&directory).unwrap();
    assert_error(&unset, "EPAV_AOCV_PLACEMENT not set");
}

#[test]
fn table_faults_fail() {
    let library = case(DISTANCE_LIBRARY);
    let design = nokit_chain();
    let directory = scratch("table");
    let name = DISTANCE_LIBRARY;
    let last_rows = "\"1.050, 1.071, 1.122\", \\\n                       \"1.030, 1.052, 1.097\");";
    let cases = [
        (changed(&directory, "ragged", name, "\"1.070, 1.094, 1.151\"", "\"1.070, 1.094\""), "group 'nokit_inv_derates' late values row 2 has 2 entries on 3 path_distance points"),
        (changed(&directory, "rows", name, last_rows, "\"1.050, 1.071, 1.122\");"), "group 'nokit_inv_derates' late values have 3 rows on 4 path_depth points"),
        (changed(&directory, "entry", name, "\"1.070, 1.094, 1.151\"", "\"1.070, 1.094 1.151\""), "group 'nokit_inv_derates' late values entry '1.094 1.151' is not a number"),
        (changed(&directory, "quotes", name, "\"1.100, 1.130, 1.190\", \\", "\"1.100, 1.130, 1.190\" \\"), "group 'nokit_inv_derates' late values are not a list of quoted rows"),
        (
            changed(&directory, "variables", name, "variable_1 : \"path_depth\";\n        variable_2 : \"path_distance\";", "variable_1 : \"path_distance\";\n        variable_2 : \"path_depth\";"),
            "template 'aocv_depth_distance_4x3' is indexed by path_distance then path_depth, not path_depth then path_distance",
        ),
        (
            changed(&directory, "indices", name, "derate_type : \"late\";", "derate_type : \"late\";\n                index_2(\"0, 250, 900\");"),
            "group 'nokit_inv_derates' has early and late factors on different path_distance indices",
        ),
    ];
    let runs: Vec<(Run, &str)> = cases.iter().map(|(path, fragment)| (driver_on(&design, path, "2"), *fragment)).collect();
    let outside = driver_on(&design, &library, "9");
    let negative = lookups("negative", &library, &[("nokit_inv", "2", "-1")]);
    std::fs::remove_dir_all(&directory).unwrap();

    for (run, fragment) in &runs {
        assert_error(run, &format!("cell nokit_inv of instance u1: {fragment}"));
    }
    assert_error(&outside, "depth 9 is outside the path_depth index 1 to 8");
    assert_error(&negative, "distance -1 um is negative");
}
