// ---------------------------------------------------------------------------
// ngspice.rs : tests that run ngspice on the kit
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use epav::bench::{self as stimulus, Frame};
use epav::cell::{self, Direction, Sense, TimingType};
use epav::char::{self, Job, Point};
use epav::deck::Template;
use epav::flow::{self, Setup};
use epav::spec::CellEntry;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn context(tag: &str) -> Setup {
    let build = root().join("build/test").join(tag);
    flow::setup(&root(), &build, &root().join("cells/lpflow.toml")).expect("set-up")
}

fn entry(name: &str) -> CellEntry {
    let context_cells = epav::spec::read_cells(&root().join("cells/lpflow.toml")).unwrap();
    context_cells.into_iter().find(|c| c.name == name).unwrap()
}

fn job<'a>(context: &'a Setup, bench: &'a epav::deck::Bench, cell: &'a cell::Cell) -> Job<'a> {
    Job {
        bench,
        cell,
        shipped: &context.shipped,
        shipped_cell: context.shipped.cell(&cell.name).unwrap(),
        runner: &context.runner,
        bars: context.bars,
        seed: 1,
        progress: &|_| {},
    }
}

/// One measured point with the step rule's window from a pilot at the same point.
fn measure(job: &Job, point: &Point, edit: &dyn Fn(String) -> String) -> epav::char::Measure {
    let edge = char::stimulus(job.cell, job.shipped, job.bench.vdd, point, job.fastest().unwrap()).unwrap().1;
    let ramp = stimulus::ramp_length(job.shipped, point.slew);
    let pilot_window = char::pilot_window(job.input_2080(point.slew), ramp, edge);
    let run = |window: stimulus::Window| {
        let deck = char::arc_deck(job.bench, job.cell, job.shipped, std::slice::from_ref(point), &[window], &Frame::nominal(job.bench, 1).unwrap()).unwrap();
        let outcome = job.runner.run(&edit(deck.text), &job.bench.files, &deck.names).unwrap();
        char::read_points(&outcome, 1).remove(0)
    };
    let pilot = run(pilot_window).expect("pilot");
    run(char::window_from_pilot(job.input_2080(point.slew), ramp, edge, &pilot)).expect("measured")
}

// ---------------------------------------------------------------------------
// Include set
// ---------------------------------------------------------------------------

/// The include set gives the same delay as the whole section, for a cell of
/// continuous FETs and for the latch with its special FET.
#[test]
fn include_set_equals_whole_section() {
    let context = context("include");
    for name in ["sky130_fd_sc_hd__lpflow_clkinvkapwr_4", "sky130_fd_sc_hd__lpflow_inputisolatch_1"] {
        let (bench, cell) = flow::model(&context, &entry(name)).unwrap();
        let job = job(&context, &bench, &cell);
        let (slews, loads) = job.shipped_cell.grid(&cell.arcs[0].output, &cell.arcs[0].input).unwrap();
        let point = job.points_for(0, &[slews[3]], &[loads[3]]).unwrap().remove(0);
        let subset = measure(&job, &point, &|text| text);
        let models = epav::bench::models(&bench, epav::bench::Switches::OFF, None).unwrap().text;
        let whole = format!(".lib \"{}\" {}\n", context.paths.models.display(), context.spec.corner().section);
        let full = measure(&job, &point, &|text| text.replace(&models, &whole));
        let relative = (subset.delay - full.delay).abs() / full.delay.abs();
        assert!(relative <= 1e-6, "{name}: {} s with the include set, {} s with the section", subset.delay, full.delay);
        assert!(bench.models.len() < context.section.includes.len(), "{name}: include set {:?}", bench.models);
    }
}

// ---------------------------------------------------------------------------
// Model files cut to their bins
// ---------------------------------------------------------------------------

/// The same bench over the whole files of its include set.
fn whole_bench(context: &Setup, bench: &epav::deck::Bench) -> epav::deck::Bench {
    let subckt = epav::kit::read_subckt(&context.paths.netlist, &bench.cell).unwrap();
    let models = epav::kit::include_set(&context.section, &subckt.models()).unwrap();
    let files = epav::kit::include_closure(&models).unwrap();
    epav::deck::Bench { models, files, ..bench.clone() }
}

fn same_value(label: &str, cut: f64, whole: f64) {
    assert!(cut.is_finite() && (cut - whole).abs() <= 1e-9 * whole.abs(), "{label}: {cut:e} s with the cut files, {whole:e} s with the whole");
}

/// Delay and transition of both edges of every arc at the middle of its grid,
/// one deck an arc, each point under its pilot window.
fn middle_points(job: &Job, windows_from: &Job) -> Vec<char::Measure> {
    let mut measures = Vec::new();
    for arc in 0..job.cell.arcs.len() {
        let (slews, loads) = job.shipped_cell.grid(&job.cell.arcs[arc].output, &job.cell.arcs[arc].input).unwrap();
        let points = job.points_for(arc, &[slews[slews.len() / 2]], &[loads[loads.len() / 2]]).unwrap();
        let windows: Vec<stimulus::Window> = points
            .iter()
            .map(|point| {
                let edge = char::stimulus(job.cell, job.shipped, job.bench.vdd, point, job.fastest().unwrap()).unwrap().1;
                char::pilot_window(windows_from.input_2080(point.slew), stimulus::ramp_length(job.shipped, point.slew), edge)
            })
            .collect();
        let deck = char::arc_deck(job.bench, job.cell, job.shipped, &points, &windows, &Frame::nominal(job.bench, 1).unwrap()).unwrap();
        let outcome = job.runner.run(&deck.text, &job.bench.files, &deck.names).unwrap();
        measures.extend(char::read_points(&outcome, points.len()).into_iter().map(|m| m.expect("measured point")));
    }
    measures
}

/// With both switches off, decks over the cut files give the delays and
/// transitions of the same decks over the whole files: every listed cell at the
/// middle of each arc, a chain of depth 2, and a chain on a frozen die.
#[test]
fn cut_bins_equal_whole_files() {
    use epav::chain::{self, Chain};
    let context = context("bins");
    for entry in &context.cells {
        let (bench, cell) = flow::model(&context, entry).unwrap();
        let whole = whole_bench(&context, &bench);
        let folder = std::fs::canonicalize(context.build.join(epav::kit::bins::BINS_FOLDER)).unwrap();
        let cut_files = bench.models.iter().filter(|m| m.starts_with(&folder)).count();
        assert!(cut_files >= 1 && bench.models.len() == whole.models.len(), "{}: {:?}", cell.name, bench.models);
        let (cut_job, whole_job) = (job(&context, &bench, &cell), job(&context, &whole, &cell));
        let (cut, full) = (middle_points(&cut_job, &cut_job), middle_points(&whole_job, &cut_job));
        assert!(!cut.is_empty() && cut.len() == full.len());
        for (k, (a, b)) in cut.iter().zip(&full).enumerate() {
            same_value(&format!("{} point {k} delay", cell.name), a.delay, b.delay);
            same_value(&format!("{} point {k} transition", cell.name), a.transition, b.transition);
        }
    }

    // chains of one cell, the second on a frozen die with the process switch off
    let (bench, cell) = flow::model(&context, &entry("sky130_fd_sc_hd__lpflow_clkinvkapwr_4")).unwrap();
    let whole = whole_bench(&context, &bench);
    let cut_job = flow::nominal_job(&context, &bench, &cell, &|_| {}).unwrap();
    let whole_job = flow::nominal_job(&context, &whole, &cell, &|_| {}).unwrap();
    let subckt = epav::kit::read_subckt(&context.paths.netlist, &cell.name).unwrap();
    let variables = epav::kit::mismatch::variables(&subckt, &bench.models, "xdut").unwrap();
    let plan = epav::variation::dies::Plan { arc: 0, depths: vec![1], dies: 1, samples: 1, seed: 1, folder: context.build.join("dies") };
    let die = epav::variation::dies::DieBench::new(&cut_job, &plan, &variables).unwrap().draw(1).unwrap();
    let slew = chain::middle_slew(&cut_job, 0).unwrap();
    let frozen = chain::Frame { die: Some(&die.file), ..chain::Frame::nominal() };
    for (depth, frame) in [(2, chain::Frame::nominal()), (1, frozen)] {
        let chain = Chain { arc: 0, side: 0, depth, launch_rise: true, slew };
        let (_, window) = chain::nominal(&cut_job, &chain).unwrap();
        let (a, _) = chain::run(&cut_job, &chain, &window, &frame).unwrap();
        let (b, _) = chain::run(&whole_job, &chain, &window, &frame).unwrap();
        same_value(&format!("chain depth {depth} delay"), a.delay, b.delay);
        same_value(&format!("chain depth {depth} transition"), a.output_transition, b.output_transition);
    }
}

/// A device geometry that no bin of its model holds fails the bench and the
/// check's model lines, rather than running on the whole file.
#[test]
fn geometry_without_a_bin_fails() {
    let context = context("nobin");
    let mut subckt = epav::kit::read_subckt(&context.paths.netlist, "sky130_fd_sc_hd__lpflow_clkinvkapwr_4").unwrap();
    subckt.devices[0].params.insert("l".to_string(), "50000u".to_string());
    let error = format!("{:#}", flow::bench(&context, &subckt).unwrap_err());
    assert!(error.contains("no bin holds") && error.contains(&subckt.devices[0].model), "{error}");
    let usages = epav::kit::bins::usages(&[&subckt]).unwrap();
    assert!(epav::check::models(&context.build, &context.section, &usages).is_err());
}

// ---------------------------------------------------------------------------
// Latch template
// ---------------------------------------------------------------------------

/// Q forced to the new D before the sequence still gives a measured edge,
/// because the template writes the opposite value first.
#[test]
fn latch_edge_measured_when_q_starts_at_new_value() {
    let context = context("latch");
    let (bench, cell) = flow::model(&context, &entry("sky130_fd_sc_hd__lpflow_inputisolatch_1")).unwrap();
    let job = job(&context, &bench, &cell);
    let enable = cell.arcs.iter().position(|a| a.timing_type == TimingType::RisingEdge).unwrap();
    let (slews, loads) = job.shipped_cell.grid("Q", "SLEEP_B").unwrap();
    for output_rise in [true, false] {
        let points = job.points_for(enable, &[slews[2]], &[loads[2]]).unwrap();
        let point = points.into_iter().find(|p| p.output_rise == output_rise).unwrap();
        let new = if output_rise { bench.vdd } else { 0.0 };
        let forced = measure(&job, &point, &|text| text.replace(".control", &format!(".ic v(Q)={new}\n.control")));
        char::check_start(&forced, output_rise, bench.vdd).expect("start level");
        assert!(forced.delay > 0.0 && forced.delay < 5e-9, "delay {}", forced.delay);
    }
}

/// An output held near mid-rail before the edge fails the start check.
#[test]
fn latch_mid_rail_start_fails() {
    let context = context("midrail");
    let (bench, cell) = flow::model(&context, &entry("sky130_fd_sc_hd__lpflow_inputisolatch_1")).unwrap();
    let job = job(&context, &bench, &cell);
    let enable = cell.arcs.iter().position(|a| a.timing_type == TimingType::RisingEdge).unwrap();
    let (slews, loads) = job.shipped_cell.grid("Q", "SLEEP_B").unwrap();
    let point = job.points_for(enable, &[slews[2]], &[loads[2]]).unwrap().remove(0);
    // a stiff divider holds Q near half the supply
    let divider = "rup Q VPWR 300\nrdown Q VGND 300\n.control";
    let edge = char::stimulus(&cell, &context.shipped, bench.vdd, &point, job.fastest().unwrap()).unwrap().1;
    let window = char::pilot_window(job.input_2080(point.slew), stimulus::ramp_length(&context.shipped, point.slew), edge);
    let deck = char::arc_deck(&bench, &cell, &context.shipped, &[point.clone()], &[window], &Frame::nominal(&bench, 1).unwrap()).unwrap();
    let outcome = context.runner.run(&deck.text.replace(".control", divider), &bench.files, &deck.names).unwrap();
    let result = char::read_points(&outcome, 1).remove(0);
    let failed = match result {
        Err(_) => true,
        Ok(measure) => char::check_start(&measure, point.output_rise, bench.vdd).is_err(),
    };
    assert!(failed, "a mid-rail start was measured");
}

// ---------------------------------------------------------------------------
// Function inference
// ---------------------------------------------------------------------------

#[test]
fn function_of_made_up_cells() {
    let context = context("function");
    let netlist = root().join("tests/cases/epav_cases.spice");
    let cases = [
        ("epav_case_nand2", "(!A) | (!B)", [Sense::Negative, Sense::Negative]),
        ("epav_case_andn", "(A&!B)", [Sense::Positive, Sense::Negative]),
    ];
    for (name, function, senses) in cases {
        let subckt = epav::kit::read_subckt(&netlist, name).unwrap();
        let bench = flow::bench(&context, &subckt).unwrap();
        let entry = CellEntry { name: name.into(), kind: None, data: None, enable: None, chain: None };
        let cell = cell::model(&entry, &subckt, &context.shipped, &bench, &context.runner, 1.0).unwrap();
        assert_eq!(cell.functions["Y"], function, "{name}");
        let found: Vec<Sense> = cell.arcs.iter().map(|a| a.sense).collect();
        assert_eq!(found, senses, "{name}");
        let output = cell.pins.iter().find(|p| p.name == "Y").unwrap();
        assert_eq!(output.direction, Direction::Output);
        assert_eq!(output.related_power_pin, "VPWR");
        assert_eq!(output.related_ground_pin, "VGND");
    }
}

/// The kapwr cells take their related power pin from KAPWR, as their devices connect.
#[test]
fn kapwr_cells_relate_to_kapwr() {
    let context = context("kapwr");
    for name in ["sky130_fd_sc_hd__lpflow_clkinvkapwr_4", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"] {
        let (_, cell) = flow::model(&context, &entry(name)).unwrap();
        for pin in &cell.pins {
            assert_eq!(pin.related_power_pin, "KAPWR", "{name} {}", pin.name);
        }
    }
}

// ---------------------------------------------------------------------------
// Pin capacitance against a second simulation
// ---------------------------------------------------------------------------

fn rc_delay(context: &Setup, bench: &epav::deck::Bench, pin: &str, sides: &str, load: &str, rise: bool) -> f64 {
    let template = Template::load(&root().join("tests/cases"), "rc_pin.sp").unwrap();
    let (from, to) = if rise { (0.0, bench.vdd) } else { (bench.vdd, 0.0) };
    let values = BTreeMap::from([
        ("cell", bench.cell.clone()),
        ("pin", pin.to_string()),
        ("models", epav::bench::models(bench, epav::bench::Switches::OFF, None).unwrap().text),
        ("netlist", bench.netlist.clone()),
        ("temperature", bench.temperature.to_string()),
        ("supplies", bench.supplies_text()),
        ("sides", sides.to_string()),
        ("from", from.to_string()),
        ("to", to.to_string()),
        ("resistance", "20k".to_string()),
        ("load", load.to_string()),
        ("stop", "3n".to_string()),
        ("half", (bench.vdd / 2.0).to_string()),
        ("level", (if rise { 0.9 } else { 0.1 } * bench.vdd).to_string()),
        ("edge", if rise { "rise" } else { "fall" }.to_string()),
    ]);
    let deck = template.fill(&values).unwrap();
    let outcome = context.runner.run(&deck, &bench.files, &["t90".to_string()]).unwrap();
    outcome.get("t90").unwrap()
}

/// The written rise and fall capacitance of one pin, stepped through 20 kohm,
/// reaches 90% of the swing within 20% of the time the pin itself takes, which
/// a factor of 2 in the charge or the swing fails. The 90% point is taken
/// because charge over swing averages the whole swing, Miller charge included.
#[test]
fn pin_capacitance_matches_rc_delay() {
    let context = context("rc");
    let (bench, cell) = flow::model(&context, &entry("sky130_fd_sc_hd__lpflow_clkinvkapwr_4")).unwrap();
    let job = job(&context, &bench, &cell);
    let caps = char::pin_caps(&job).unwrap();
    let (_, loads) = job.shipped_cell.grid("Y", "A").unwrap();
    let output_load = format!("xdut A KAPWR VGND VNB VPB VPWR Y {}\ncy Y 0 {}p", cell.name, loads[loads.len() / 2]);
    assert_eq!(bench.ports, ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    for (rise, written) in [(true, caps["A"].rise), (false, caps["A"].fall)] {
        let pin = rc_delay(&context, &bench, "A", "", &output_load, rise);
        let ideal = rc_delay(&context, &bench, "A", "", &format!("cideal A 0 {written}p"), rise);
        let ratio = ideal / pin;
        eprintln!("rise {rise}: {written} pF, ideal {ideal:.4e} s, pin {pin:.4e} s, ratio {ratio:.3}");
        assert!((0.8..=1.2).contains(&ratio), "rise {rise}: {written} pF gives {ideal} s, the pin {pin} s");
        // a capacitor twice the written one is caught
        let doubled = rc_delay(&context, &bench, "A", "", &format!("cideal A 0 {}p", 2.0 * written), rise);
        assert!(!(0.8..=1.2).contains(&(doubled / pin)));
    }
}

// ---------------------------------------------------------------------------
// Cache
// ---------------------------------------------------------------------------

const SMALL_DECK: &str = "* cache test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet current = i(v1)\nprint current\n.endc\n.end\n";

#[test]
fn cache_keys_and_failures() {
    let build = root().join("build/test/cache");
    let _ = std::fs::remove_dir_all(&build);
    let runner = epav::spice::Runner::new(&build).unwrap();
    let names = vec!["current".to_string()];

    // a clean deck is cached; the same text is served from the cache
    let first = runner.run(SMALL_DECK, &[], &names).unwrap();
    assert!((first.get("current").unwrap() + 1e-3).abs() < 1e-9);
    runner.run(SMALL_DECK, &[], &names).unwrap();
    assert_eq!(runner.stats.lock().unwrap().cached, 1);

    // a failed deck is never cached
    let broken = SMALL_DECK.replace("r1 a 0 1k", "r1 a 0 1k 2k 3k");
    assert!(!runner.run(&broken, &[], &names).unwrap().is_clean());
    assert!(!runner.run(&broken, &[], &names).unwrap().is_clean());
    assert_eq!(runner.stats.lock().unwrap().failed, 2);

    // the key follows the deck text and the content of an included file
    let include = build.join("included.spice");
    std::fs::write(&include, "* one\n").unwrap();
    let key = runner.key(SMALL_DECK, &[include.clone()]).unwrap();
    assert_ne!(key, runner.key(&SMALL_DECK.replace("1k", "2k"), &[include.clone()]).unwrap());
    std::fs::write(&include, "* two\n").unwrap();
    assert_ne!(key, runner.key(SMALL_DECK, &[include]).unwrap());
    assert!(runner.version.contains("ngspice-"));
}

// ---------------------------------------------------------------------------
// Side states
// ---------------------------------------------------------------------------

/// Where several side states sensitise an arc, each is run and the table holds
/// the slowest, with that state's own transition.
#[test]
fn slowest_side_state_is_written() {
    use epav::kit::shipped::{ShippedCell, ShippedTable, ShippedTiming};
    let context = context("sides");
    let netlist = root().join("tests/cases/epav_cases.spice");
    let subckt = epav::kit::read_subckt(&netlist, "epav_case_andor").unwrap();
    let bench = flow::bench(&context, &subckt).unwrap();
    let entry = CellEntry { name: "epav_case_andor".into(), kind: None, data: None, enable: None, chain: None };
    let cell = cell::model(&entry, &subckt, &context.shipped, &bench, &context.runner, 1.0).unwrap();
    assert_eq!(cell.functions["Y"], "(A&B) | (A&C)");
    let arc = cell.arcs.iter().position(|a| a.input == "A").unwrap();
    assert_eq!(cell.arcs[arc].side_states.len(), 3);

    // a 2x2 grid of this test's own
    let grid = ShippedTable {
        variables: vec!["input_net_transition".into(), "total_output_net_capacitance".into()],
        index_1: vec![0.05, 0.2], index_2: vec![0.002, 0.01], values: vec![vec![0.0; 2]; 2] };
    let timings = cell
        .arcs
        .iter()
        .map(|a| ShippedTiming {
            pin: a.output.clone(),
            related_pin: a.input.clone(),
            timing_type: "combinational".into(),
            timing_sense: None,
            tables: BTreeMap::from([("cell_rise".to_string(), grid.clone())]),
            violation_delay_degrade_pct: None,
        })
        .collect();
    let shipped_cell = ShippedCell { name: cell.name.clone(), area: 1.0, pg_types: BTreeMap::new(), pins: Vec::new(), timings };
    let job = Job {
        bench: &bench,
        cell: &cell,
        shipped: &context.shipped,
        shipped_cell: &shipped_cell,
        runner: &context.runner,
        bars: context.bars,
        seed: 1,
        progress: &|_| {},
    };
    let outcome = char::characterise(&job).unwrap();
    let tables = outcome.result.arcs.iter().find(|t| t.arc.input == "A").unwrap();

    // delays of every side state at the first grid point, from the point list
    let key = |side: usize, edge: &str| format!("{arc}:{side}:{edge}:{:.9e}:{:.9e}", 0.05, 0.002);
    let mut distinct = 0;
    for (edge, table, transitions) in [("r", &tables.cell_rise, &tables.rise_transition), ("f", &tables.cell_fall, &tables.fall_transition)] {
        let mut measured = Vec::new();
        for side in 0..3 {
            let line = outcome.points.iter().find(|l| l.starts_with(&format!("{}\t", key(side, edge)))).unwrap();
            let fields: Vec<f64> = line.split('\t').skip(1).take(2).map(|v| v.parse().unwrap()).collect();
            measured.push((fields[0] * 1e9, fields[1] * 1e9));
        }
        let slowest = char::slowest(&measured).unwrap();
        assert!((table.values[0][0] - slowest.0).abs() < 1e-6, "{edge}: {measured:?} against {}", table.values[0][0]);
        assert!((transitions.values[0][0] - slowest.1).abs() < 1e-6);
        if measured.iter().any(|m| (m.0 - slowest.0).abs() > 1e-4) {
            distinct += 1;
        }
    }
    // the states differ, so the choice matters
    assert!(distinct > 0);
}

// ---------------------------------------------------------------------------
// Latch constraints
// ---------------------------------------------------------------------------

/// Kit-like timing groups on small grids of this test's own: delay arcs from D
/// and SLEEP_B, and setup, hold and pulse width on one point.
fn latch_timings() -> Vec<epav::kit::shipped::ShippedTiming> {
    use epav::kit::shipped::{ShippedTable, ShippedTiming};
    let delay = ShippedTable {
        variables: vec!["input_net_transition".into(), "total_output_net_capacitance".into()],
        index_1: vec![0.05, 0.2],
        index_2: vec![0.002, 0.01],
        values: vec![vec![0.0; 2]; 2],
    };
    let mut timings: Vec<ShippedTiming> = [("D", "combinational"), ("SLEEP_B", "rising_edge")]
        .iter()
        .map(|(input, kind)| ShippedTiming {
            pin: "Q".into(),
            related_pin: input.to_string(),
            timing_type: kind.to_string(),
            timing_sense: None,
            tables: BTreeMap::from([("cell_rise".to_string(), delay.clone())]),
            violation_delay_degrade_pct: None,
        })
        .collect();
    let point = ShippedTable {
        variables: vec!["related_pin_transition".into(), "constrained_pin_transition".into()],
        index_1: vec![0.05],
        index_2: vec![0.05],
        values: vec![vec![0.0]],
    };
    let pulse = ShippedTable { variables: vec!["related_pin_transition".into()], index_2: Vec::new(), ..point.clone() };
    for (pin, kind, table) in [("D", "setup_falling", &point), ("D", "hold_falling", &point), ("SLEEP_B", "min_pulse_width", &pulse)] {
        let mut tables = BTreeMap::from([("rise_constraint".to_string(), table.clone())]);
        if kind != "min_pulse_width" {
            tables.insert("fall_constraint".to_string(), table.clone());
        }
        timings.push(ShippedTiming {
            pin: pin.into(),
            related_pin: "SLEEP_B".into(),
            timing_type: kind.into(),
            timing_sense: None,
            tables,
            violation_delay_degrade_pct: Some(10.0),
        });
    }
    timings
}

/// A latch whose data path is slower than its enable path has a negative hold,
/// which the search from minus both ramps and the delay finds.
#[test]
fn negative_hold_of_made_up_latch() {
    use epav::char::constraint::{Kind, Rules, HALVINGS};
    use epav::kit::shipped::ShippedCell;
    let context = context("negative-hold");
    let netlist = root().join("tests/cases/epav_cases.spice");
    let subckt = epav::kit::read_subckt(&netlist, "epav_case_slow_latch").unwrap();
    let bench = flow::bench(&context, &subckt).unwrap();
    let entry = CellEntry { name: subckt.name.clone(), kind: Some("latch".into()), data: Some("D".into()), enable: Some("SLEEP_B".into()), chain: None };
    let shipped_cell = ShippedCell { name: subckt.name.clone(), area: 1.0, pg_types: BTreeMap::new(), pins: Vec::new(), timings: latch_timings() };
    let mut shipped = context.shipped.clone();
    shipped.cells.insert(subckt.name.clone(), shipped_cell.clone());
    let cell = cell::model(&entry, &subckt, &shipped, &bench, &context.runner, 1.0).unwrap();
    let job = Job {
        bench: &bench,
        cell: &cell,
        shipped: &shipped,
        shipped_cell: &shipped_cell,
        runner: &context.runner,
        bars: context.bars,
        seed: 1,
        progress: &|_| {},
    };
    let rules = Rules { halvings: HALVINGS, hold_glitch_pct: context.spec.constraints.hold_glitch_pct };
    let outcome = char::characterise_all(&job, rules).unwrap();
    assert!(outcome.misses.is_empty(), "{:?}", outcome.misses);
    let group = |kind: Kind| outcome.result.constraints.iter().find(|c| c.kind == kind).unwrap();
    let hold = group(Kind::Hold);
    let setup = group(Kind::Setup);
    for (rise, hold_table, setup_table) in [(true, &hold.rise, &setup.rise), (false, &hold.fall, &setup.fall)] {
        let hold_ns = hold_table.as_ref().unwrap().values[0][0];
        let setup_ns = setup_table.as_ref().unwrap().values[0][0];
        eprintln!("D {}: setup {setup_ns:.4} ns, hold {hold_ns:.4} ns", if rise { "rise" } else { "fall" });
        assert!(hold_ns < -0.05, "hold {hold_ns} ns");
        // the window of a working latch is open: setup plus hold is positive
        assert!(setup_ns + hold_ns > 0.0);
    }
    assert!(group(Kind::Pulse).rise.as_ref().unwrap().values[0][0] > 0.0);
}

/// A range whose low end already passes, or whose relaxed end still fails,
/// gives no figure.
#[test]
fn unbracketed_range_misses() {
    use epav::char::constraint::{Kind, Pins, Rules, Search, Testbench, HALVINGS, STEP_SHARE};
    let context = context("bracket");
    let (bench, cell) = flow::model(&context, &entry("sky130_fd_sc_hd__lpflow_inputisolatch_1")).unwrap();
    let job = job(&context, &bench, &cell);
    let thresholds = &context.shipped.thresholds;
    let testbench = Testbench {
        job: &job,
        pins: Pins { data: "D", enable: "SLEEP_B", vdd: bench.vdd, input_rise: thresholds.input_rise, input_fall: thresholds.input_fall },
        output: "Q",
        load: 0.0005,
        output_rise: thresholds.output_rise,
        output_fall: thresholds.output_fall,
        degrade_pct: 10.0,
        rules: Rules { halvings: HALVINGS, hold_glitch_pct: context.spec.constraints.hold_glitch_pct },
        step_share: STEP_SHARE,
    };
    // the D-rise hold at 10 ps slews lies near zero, and the setup too
    let search = |kind: Kind, low: f64, high: f64| Search {
        kind,
        rise: true,
        related_slew: 0.01,
        constrained_slew: 0.01,
        delay: 0.1e-9,
        transition: 0.03e-9,
        low,
        high,
    };
    let searches = [search(Kind::Hold, 0.1e-9, 0.6e-9), search(Kind::Hold, -0.6e-9, 0.6e-9)];
    let found = testbench.search("bracket hold", &searches);
    let reason = found[0].0.as_ref().unwrap_err();
    assert!(reason.contains("low end"), "{reason}");
    assert!(found[1].0.is_ok());
    let searches = [search(Kind::Setup, -0.6e-9, -0.1e-9)];
    let found = testbench.search("bracket setup", &searches);
    let reason = found[0].0.as_ref().unwrap_err();
    assert!(reason.contains("relaxed end"), "{reason}");
}

// ---------------------------------------------------------------------------
// Monte Carlo sample decks
// ---------------------------------------------------------------------------

/// Nominal tables of made-up values, only for the sample windows.
fn flat_result(cell: &cell::Cell, context: &Setup) -> char::CellResult {
    let flat = |value: f64| {
        let (slews, loads) = context.shipped.cell(&cell.name).unwrap().grid(&cell.arcs[0].output, &cell.arcs[0].input).unwrap();
        char::Table { values: vec![vec![value; loads.len()]; slews.len()], index_1: slews, index_2: loads }
    };
    let arcs = cell
        .arcs
        .iter()
        .map(|arc| char::ArcTables {
            arc: arc.clone(),
            cell_rise: flat(0.3),
            cell_fall: flat(0.3),
            rise_transition: flat(0.3),
            fall_transition: flat(0.3),
            sigma: None,
        })
        .collect();
    char::CellResult { cell: cell.clone(), arcs, caps: BTreeMap::new(), constraints: Vec::new() }
}

/// Two sample decks print different draws of one device, the same sample prints
/// the same draws in another deck, and the switch-off run prints no spread.
#[test]
fn sample_decks_draw_per_sample() {
    use epav::bench::Switches;
    use epav::sigma::{self, Sampler, Settings};
    let context = context("sigma");
    let (bench, cell) = flow::model(&context, &entry("sky130_fd_sc_hd__lpflow_clkinvkapwr_4")).unwrap();
    let job = job(&context, &bench, &cell);
    let mismatch = flow::mismatch(&context, &cell.name, &bench).unwrap();
    let settings = Settings::from_spec(&context.spec);
    let nominal = flat_result(&cell, &context);
    let point = |load: f64| Point { arc: 0, side: 0, output_rise: false, input_rise: true, slew: 0.0531329, load };

    let sampler = Sampler::new(&job, &nominal, &mismatch, &settings, sigma::SWITCHES);
    sampler.run(&[point(0.005)], 0..2).unwrap();
    let (first, second) = (sampler.draws_of(0).unwrap(), sampler.draws_of(1).unwrap());
    assert_eq!(first.len(), 10);
    assert_ne!(first[2], second[2], "delvto of X2 must differ between samples");
    assert!(first.iter().chain(&second).all(|d| d.is_finite()));

    // another deck of sample 0 (another point) prints the same draws
    sampler.run(&[point(0.02)], 0..1).unwrap();
    assert_eq!(sampler.draws_of(0).unwrap(), first);

    // mismatch off: every draw sits at its nominal, and the regressors drop out
    let off = Sampler::new(&job, &nominal, &mismatch, &settings, Switches { process: 0, mismatch: 0 });
    off.run(&[point(0.005)], 0..3).unwrap();
    for (k, variable) in mismatch.variables.iter().enumerate() {
        let nominal = mismatch.sigmas[&variable.geometry_key()].nominal;
        assert!((off.draws_of(2).unwrap()[k] - nominal).abs() < 1e-9 * nominal.abs().max(1e-3));
    }
    let figure = off.figure(0, false, 0.0531329, 0.005, 0..3).unwrap();
    assert_eq!(figure.delay.kept.len(), 0);

}

/// Factorial decks draw afresh in every design cell and replicate: the printed
/// delvto of one device differs between two design cells with mismatch on and
/// between two replicates of each.
#[test]
fn factorial_decks_draw_per_cell_and_replicate() {
    use epav::sigma::{Sampler, Settings};
    use epav::variation::factorial::{DESIGN, STUDY};
    let context = context("factorial");
    let (bench, cell) = flow::model(&context, &entry("sky130_fd_sc_hd__lpflow_clkinvkapwr_4")).unwrap();
    let job = job(&context, &bench, &cell);
    let mismatch = flow::mismatch(&context, &cell.name, &bench).unwrap();
    let settings = Settings::from_spec(&context.spec);
    let nominal = flat_result(&cell, &context);
    let point = Point { arc: 0, side: 0, output_rise: false, input_rise: true, slew: 0.0531329, load: 0.005 };

    let mut printed = Vec::new();
    for design in [DESIGN[2], DESIGN[3]] {
        assert!(design.mismatch);
        let sampler = Sampler::new(&job, &nominal, &mismatch, &settings, design.switches()).in_study(STUDY, &design.label());
        sampler.run(std::slice::from_ref(&point), 0..2).unwrap();
        for replicate in 0..2 {
            printed.push((design.label(), replicate, sampler.draws_of(replicate).unwrap()[2]));
        }
    }
    for (k, first) in printed.iter().enumerate() {
        assert!(first.2.is_finite());
        for second in &printed[k + 1..] {
            assert_ne!(first.2, second.2, "delvto of X2 in {} replicate {} and {} replicate {}", first.0, first.1, second.0, second.1);
        }
    }
}

// ---------------------------------------------------------------------------
// Sample decks of the cells outside CI
// ---------------------------------------------------------------------------

/// Nominal tables of every arc, flat at the slowest side state measured at the
/// middle of the arc's kit grid, and the side points of both edges there.
fn middle_result(job: &Job) -> (char::CellResult, Vec<Point>) {
    let (cell, shipped) = (job.cell, job.shipped);
    let mut arcs = Vec::new();
    let mut points = Vec::new();
    for (index, arc) in cell.arcs.iter().enumerate() {
        let (slews, loads) = job.shipped_cell.grid(&arc.output, &arc.input).unwrap();
        let (slew, load) = (slews[slews.len() / 2], loads[loads.len() / 2]);
        let flat = |value: f64| char::Table { values: vec![vec![value; loads.len()]; slews.len()], index_1: slews.clone(), index_2: loads.clone() };

        // delay and transition of each edge in library units
        let mut edges = Vec::new();
        for output_rise in [true, false] {
            let sides = epav::sigma::side_points(job, index, output_rise, slew, load).unwrap();
            let values: Vec<(f64, f64)> =
                sides.iter().map(|point| char::library_values(&measure(job, point, &|text| text), &shipped.thresholds, shipped.time_unit_ns)).collect();
            edges.push(char::slowest(&values).unwrap());
            points.extend(sides);
        }
        arcs.push(char::ArcTables {
            arc: arc.clone(),
            cell_rise: flat(edges[0].0),
            cell_fall: flat(edges[1].0),
            rise_transition: flat(edges[0].1),
            fall_transition: flat(edges[1].1),
            sigma: None,
        });
    }
    (char::CellResult { cell: cell.clone(), arcs, caps: BTreeMap::new(), constraints: Vec::new() }, points)
}

/// Every required cell that CI leaves out runs one sample deck at the middle of
/// each arc's grid: the draws print and standardise, every measure reads, and
/// every delay moves away from the switches-off run at the same step.
#[test]
fn sample_deck_of_each_cell_outside_ci() {
    use epav::bench::Switches;
    use epav::sigma::{self, Sampler, Settings};
    let spec = epav::spec::read_spec(&root().join("spec/limits.toml")).unwrap();
    let outside: Vec<&String> = spec.required().iter().filter(|name| !spec.ci.cells.contains(name)).collect();
    assert!(!outside.is_empty(), "every required cell is in CI");
    let context = context("sigma-outside");
    let settings = Settings::from_spec(&context.spec);

    for name in outside {
        let (bench, cell) = flow::model(&context, &entry(name)).unwrap();
        let job = job(&context, &bench, &cell);
        let mismatch = flow::mismatch(&context, &cell.name, &bench).unwrap();
        let (nominal, points) = middle_result(&job);

        let sampler = Sampler::new(&job, &nominal, &mismatch, &settings, sigma::SWITCHES);
        sampler.run(&points, 0..1).unwrap();
        let off = Sampler::new(&job, &nominal, &mismatch, &settings, Switches { process: 0, mismatch: 0 });
        off.run(&points, 0..1).unwrap();

        // printed and standardised draws
        let draws = sampler.draws_of(0).unwrap_or_else(|| panic!("{name}: no draws of sample 0"));
        assert_eq!(draws.len(), mismatch.variables.len(), "{name}: draws {draws:?}");
        assert!(draws.iter().all(|d| d.is_finite()), "{name}: draws {draws:?}");
        let regressors = sampler.regressors(0..1).unwrap_or_else(|e| panic!("{name}: {e:#}"));
        assert!(regressors.iter().flat_map(|r| &r.sum).all(|s| s.is_finite()), "{name}: {regressors:?}");
        assert!(regressors.iter().flat_map(|r| &r.sum).any(|&s| s != 0.0), "{name}: every regressor is zero");

        // one line a point, then its checks
        for point in &points {
            let drawn = sampler.series(point, 0..1).unwrap_or_else(|e| panic!("{name}: {e:#}"))[0].delay;
            let reference = off.series(point, 0..1).unwrap_or_else(|e| panic!("{name}: {e:#}"))[0].delay;
            let label = sigma::arc_label(&nominal.arcs[point.arc]);
            let edge = if point.output_rise { "rise" } else { "fall" };
            eprintln!(
                "{name} {label} {edge} side {}: nominal {:.4} ps, sample 0 {:.4} ps",
                point.side,
                reference * 1e12,
                drawn * 1e12
            );
            assert_ne!(drawn, reference, "{name} {label} {edge} side {}", point.side);
            assert!((drawn - reference).abs() > 1e-16, "{name} {label} {edge} side {}: {reference:e} s against {drawn:e} s", point.side);
        }
    }
}

// ---------------------------------------------------------------------------
// One die a deck
// ---------------------------------------------------------------------------

const CLKINV: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";

/// Lines that print the effective channel length of two NMOS fingers of one
/// geometry, which the process term sw_polycd sets through lint.
fn length_prints(mismatch: &epav::sigma::Mismatch) -> String {
    let fingers: Vec<&epav::kit::mismatch::Variable> =
        mismatch.variables.iter().filter(|v| v.model.contains("nfet") && v.name == "delvto").collect();
    assert!(fingers.len() >= 2, "{fingers:?}");
    assert_eq!((fingers[0].w, fingers[0].l), (fingers[1].w, fingers[1].l));
    let mut text = String::new();
    for (name, finger) in [("lena", fingers[0]), ("lenb", fingers[1])] {
        text += &format!("let {name} = {}\nprint {name}\n", finger.vector.replace("[delvto]", "[leff]"));
    }
    text
}

/// In a factorial global-only deck and in one with both switches on, the two
/// fingers take one process draw; the kit's own file under the same seed
/// gives them two.
#[test]
fn factorial_decks_draw_one_die() {
    use epav::sigma::{Sampler, Settings};
    use epav::variation::factorial::{DESIGN, STUDY};
    let context = context("one-die");
    let (bench, cell) = flow::model(&context, &entry(CLKINV)).unwrap();
    let job = job(&context, &bench, &cell);
    let mismatch = flow::mismatch(&context, &cell.name, &bench).unwrap();
    let settings = Settings::from_spec(&context.spec);
    let nominal = flat_result(&cell, &context);
    let point = Point { arc: 0, side: 0, output_rise: false, input_rise: true, slew: 0.0531329, load: 0.005 };
    let kit_file = epav::kit::process::fet_parameters(&bench.models).unwrap();
    let once = format!(".include \"{}\"", bench.drawn_once.display());
    let kit = format!(".include \"{}\"", kit_file.display());
    let prints = length_prints(&mismatch);

    let lengths = |text: &str, names: &[String], files: &[PathBuf]| {
        let text = text.replace("\n.endc", &format!("\n{prints}.endc"));
        let mut names = names.to_vec();
        names.extend(["lena".to_string(), "lenb".to_string()]);
        let outcome = context.runner.run(&text, files, &names).unwrap();
        assert!(outcome.is_clean(), "{outcome:?}");
        (outcome.get("lena").unwrap(), outcome.get("lenb").unwrap())
    };
    let off = Sampler::new(&job, &nominal, &mismatch, &settings, DESIGN[0].switches()).in_study(STUDY, &DESIGN[0].label());
    let deck = off.deck(std::slice::from_ref(&point), 0).unwrap();
    assert!(deck.text.contains(&kit) && !deck.text.contains(&once));
    let (nominal_a, nominal_b) = lengths(&deck.text, &deck.names, &deck.files);
    assert_eq!(nominal_a, nominal_b);

    for design in [DESIGN[1], DESIGN[3]] {
        assert!(design.process);
        let sampler = Sampler::new(&job, &nominal, &mismatch, &settings, design.switches()).in_study(STUDY, &design.label());
        let deck = sampler.deck(std::slice::from_ref(&point), 0).unwrap();
        assert!(deck.text.contains(&once) && !deck.text.contains(&kit), "{}", design.label());
        assert!(deck.files.contains(&bench.drawn_once) && !deck.files.contains(&kit_file));
        let (a, b) = lengths(&deck.text, &deck.names, &deck.files);
        assert_eq!(a, b, "{}: one die a deck", design.label());
        assert_ne!(a, nominal_a, "{}: the process draw moves leff", design.label());

        // the kit's own file, same deck and seed
        let (a, b) = lengths(&deck.text.replace(&once, &kit), &deck.names, &bench.files);
        assert_ne!(a, b, "{}: the kit's own file draws each device apart", design.label());
    }
}

/// A bench that asks for the process switch over the kit's own file, or over
/// anything but its drawn-once copy, fails before ngspice runs; so do a die
/// file with the process switch on, a missing die file and a garbled one.
#[test]
fn process_switch_over_the_kit_file_fails() {
    use epav::bench::{models, Switches};
    use epav::sigma::{Sampler, Settings};
    let context = context("kit-file");
    let (bench, cell) = flow::model(&context, &entry(CLKINV)).unwrap();
    let kit_file = epav::kit::process::fet_parameters(&bench.models).unwrap();
    let global = Switches { process: 1, mismatch: 0 };
    assert!(models(&bench, global, None).is_ok());

    let mut over = bench.clone();
    over.drawn_once = kit_file.clone();
    let error = format!("{:#}", models(&over, global, None).unwrap_err());
    assert!(error.contains("kit's own"), "{error}");
    let copy = context.build.join("parameters_fet_copy.spice");
    std::fs::copy(&kit_file, &copy).unwrap();
    over.drawn_once = copy;
    let error = format!("{:#}", models(&over, global, None).unwrap_err());
    assert!(error.contains("not the drawn-once copy"), "{error}");

    // through a sampler, nothing reaches ngspice
    let job = job(&context, &over, &cell);
    let mismatch = flow::mismatch(&context, &cell.name, &bench).unwrap();
    let settings = Settings::from_spec(&context.spec);
    let nominal = flat_result(&cell, &context);
    let point = Point { arc: 0, side: 0, output_rise: false, input_rise: true, slew: 0.0531329, load: 0.005 };
    let runs = context.runner.stats.lock().unwrap().runs;
    let sampler = Sampler::new(&job, &nominal, &mismatch, &settings, global);
    assert!(sampler.run(std::slice::from_ref(&point), 0..2).is_err());
    assert_eq!(context.runner.stats.lock().unwrap().runs, runs);

    // die files
    let kit_text = std::fs::read_to_string(&kit_file).unwrap();
    let terms = epav::kit::process::terms(&kit_text).unwrap();
    let values: Vec<(String, f64)> = terms.iter().map(|t| (t.clone(), 0.0)).collect();
    let die = context.build.join("die.spice");
    std::fs::write(&die, epav::kit::process::freeze(&kit_text, &kit_file, &values).unwrap()).unwrap();
    let frozen = models(&bench, Switches::OFF, Some(&die)).unwrap();
    assert!(frozen.text.contains(&format!(".include \"{}\"", die.display())) && frozen.files.contains(&die));
    assert!(models(&bench, global, Some(&die)).is_err());
    let error = format!("{:#}", models(&bench, Switches::OFF, Some(&context.build.join("nokit-die.spice"))).unwrap_err());
    assert!(error.contains("reading die file"), "{error}");
    let garbled = context.build.join("garbled-die.spice");
    let text = std::fs::read_to_string(&die).unwrap().replace(".param sw_polycd = ", ".param sw_polycd = x");
    std::fs::write(&garbled, text).unwrap();
    let error = format!("{:#}", models(&bench, Switches::OFF, Some(&garbled)).unwrap_err());
    assert!(error.contains("sw_polycd") && error.contains("not a number"), "{error}");
}

/// The global-only cell against reference dies: the sound G+L- replicates
/// pass, and the global sigma doubled (the process switch at 2) and per-device
/// draws (the kit's own file) each fail the F test on a value. A reference
/// die whose run fails, and one whose file is missing, fail by name.
#[test]
fn reference_dies_catch_doubled_and_per_device_draws() {
    use epav::bench::Switches;
    use epav::sigma::{Sampler, Settings};
    use epav::variation::factorial::{What, DESIGN, STUDY};
    use epav::variation::reference::{self, Draws};
    const COUNT: usize = 50;
    let context = context("reference");
    let (bench, cell) = flow::model(&context, &entry(CLKINV)).unwrap();
    let job = job(&context, &bench, &cell);
    let mismatch = flow::mismatch(&context, &cell.name, &bench).unwrap();
    let settings = Settings::from_spec(&context.spec);
    let (nominal, points) = middle_result(&job);
    assert_eq!(points.len(), 2);
    let targets: Vec<(Point, What)> = points.iter().map(|p| (p.clone(), What::Delay)).collect();
    let kit_file = epav::kit::process::fet_parameters(&bench.models).unwrap();

    let draws = Draws::new(&context.runner, &root().join("decks"), &context.section.params, &kit_file, context.spec.monte_carlo.check_seed, &context.build.join("reference")).unwrap();
    let dies = draws.draw_all(COUNT).unwrap();
    assert_ne!(dies[0].values, dies[1].values);
    let reference = reference::run_points(&job, &nominal, &mismatch, &settings, &targets, &dies).unwrap();

    // the replicates of one G+L- variant at both edges
    let slew_derate = context.shipped.thresholds.slew_derate;
    let replicates = |switches: Switches, edit: &dyn Fn(String) -> String| -> Vec<Vec<f64>> {
        let sampler = Sampler::new(&job, &nominal, &mismatch, &settings, switches).in_study(STUDY, &DESIGN[1].label());
        let mut values = vec![Vec::new(); points.len()];
        for sample in 0..COUNT {
            let deck = sampler.deck(&points, sample).unwrap();
            let outcome = context.runner.run(&edit(deck.text), &deck.files, &deck.names).unwrap();
            for (k, result) in char::read_points(&outcome, points.len()).into_iter().enumerate() {
                values[k].push(What::Delay.picoseconds(&result.unwrap(), slew_derate));
            }
        }
        values
    };
    let verdicts = |values: Vec<Vec<f64>>| {
        let pairs: Vec<(String, Vec<f64>, Vec<f64>)> =
            values.into_iter().zip(&reference).enumerate().map(|(k, (own, dies))| (format!("edge {k}"), own, dies.clone())).collect();
        reference::compare(&pairs).unwrap()
    };

    let sound = verdicts(replicates(DESIGN[1].switches(), &|text| text));
    assert!(sound.iter().all(|c| c.passes()), "{sound:?}");
    let doubled = verdicts(replicates(Switches { process: 2, mismatch: 0 }, &|text| text));
    assert!(doubled.iter().all(|c| !c.passes() && c.ratio > c.upper), "{doubled:?}");
    let once = format!(".include \"{}\"", bench.drawn_once.display());
    let kit = format!(".include \"{}\"", kit_file.display());
    let per_device = verdicts(replicates(DESIGN[1].switches(), &|text| text.replace(&once, &kit)));
    assert!(per_device.iter().all(|c| !c.passes() && c.ratio < c.lower), "{per_device:?}");
    for (k, comparison) in sound.iter().chain(&doubled).chain(&per_device).enumerate() {
        eprintln!("case {k}: {} ratio {:.4} in {:.4} to {:.4}", comparison.label, comparison.ratio, comparison.lower, comparison.upper);
    }

    // a die whose run fails: a channel shortened past zero
    let mut broken = dies[..2].to_vec();
    let text = std::fs::read_to_string(&broken[1].file).unwrap();
    let line = text.lines().find(|l| l.starts_with(".param sw_polycd = ")).unwrap().to_string();
    let file = context.build.join("reference/broken.spice");
    std::fs::write(&file, text.replace(&line, ".param sw_polycd = -1e-6")).unwrap();
    broken[1].file = file;
    let error = format!("{:#}", reference::run_points(&job, &nominal, &mismatch, &settings, &targets, &broken).unwrap_err());
    assert!(error.contains("broken.spice"), "{error}");

    // a missing file, and a garbled one caught where it is written
    broken[1].file = context.build.join("reference/nokit.spice");
    let error = format!("{:#}", reference::run_points(&job, &nominal, &mismatch, &settings, &targets, &broken).unwrap_err());
    assert!(error.contains("reading die file") && error.contains("nokit.spice"), "{error}");
    let garbled = context.build.join("reference/garbled.spice");
    std::fs::write(&garbled, std::fs::read_to_string(&dies[1].file).unwrap().replace(&line, ".param sw_polycd = 1e-9x")).unwrap();
    let error = format!("{:#}", draws.check_file(&reference::ReferenceDie { file: garbled, ..dies[1].clone() }).unwrap_err());
    assert!(error.contains("reference die 2") && error.contains("not a number"), "{error}");
}
