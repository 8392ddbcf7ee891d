// ---------------------------------------------------------------------------
// dies.rs : die draws, frozen dies and local samples on the kit
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use epav::chain::{self, Chain, Frame};
use epav::flow::{self, Setup};
use epav::kit;
use epav::bench::Switches;
use epav::variation::dies::{self, Plan};

const CLKINV: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn context(tag: &str) -> Setup {
    let build = root().join("build/test").join(tag);
    let mut context = flow::setup(&root(), &build, &root().join("cells/lpflow.toml")).expect("set-up");
    context.cells.retain(|c| c.name == CLKINV);
    context
}

/// The set-up and the modelled die cell, from which each test makes its job.
fn modelled(tag: &str) -> (Setup, epav::deck::Bench, epav::cell::Cell) {
    let context = context(tag);
    let (bench, cell) = flow::model(&context, &context.cells[0]).unwrap();
    (context, bench, cell)
}

fn value(die: &dies::Die, term: &str) -> f64 {
    die.values.iter().find(|(name, _)| name == term).map(|(_, v)| *v).expect("term")
}

/// A frozen die with mismatch off gives its draw run's delay, two dies draw
/// different process values, and two local samples of one die print
/// different delvto and the same process values.
#[test]
fn dies_freeze_and_sample() {
    let (context, bench, cell) = modelled("dies");
    let job = flow::nominal_job(&context, &bench, &cell, &|_| {}).unwrap();
    let subckt = kit::read_subckt(&context.paths.netlist, CLKINV).unwrap();
    let variables = kit::mismatch::variables(&subckt, &bench.models, "xdut").unwrap();
    assert_eq!(variables[0].name, "delvto");
    let plan = Plan { arc: 0, depths: vec![1, 2], dies: 2, samples: 2, seed: 1, folder: context.build.join("dies") };
    let study = dies::DieBench::new(&job, &plan, &variables).unwrap();

    let one = study.draw(1).unwrap();
    let two = study.draw(2).unwrap();
    assert!((one.drawn_delay - one.frozen_delay).abs() <= dies::FROZEN_SHARE * one.drawn_delay);
    assert_ne!(value(&one, "sw_polycd"), value(&two, "sw_polycd"));
    assert_ne!(value(&one, "sw_activecd"), value(&two, "sw_activecd"));
    assert_ne!(one.drawn_delay, two.drawn_delay);

    let (first, a) = study.local(&one, 2, 0).unwrap();
    let (second, b) = study.local(&one, 2, 1).unwrap();
    assert_ne!(a.get("s1m0").unwrap(), b.get("s1m0").unwrap());
    assert_ne!(a.get("s2m0").unwrap(), b.get("s2m0").unwrap());
    assert_eq!(a.get("pr0").unwrap(), b.get("pr0").unwrap());
    assert_eq!(a.get("pr0").unwrap(), value(&one, &study.terms[0]));
    assert_ne!(first.delay, second.delay);

    // the same sample of another die draws its own mismatch
    let (_, c) = study.local(&two, 2, 0).unwrap();
    assert_ne!(a.get("s1m0").unwrap(), c.get("s1m0").unwrap());
    assert_ne!(a.get("pr0").unwrap(), c.get("pr0").unwrap());

    // a garbled die file fails its check
    let garbled = context.build.join("dies/garbled.spice");
    let text = std::fs::read_to_string(&one.file).unwrap().replace(".param sw_polycd = ", ".param sw_polycd = x");
    std::fs::write(&garbled, text).unwrap();
    let broken = dies::Die { file: garbled, ..one.clone() };
    assert!(study.check_file(&one).is_ok());
    let error = format!("{:#}", study.check_file(&broken).unwrap_err());
    assert!(error.contains("sw_polycd") && error.contains("not a number"), "{error}");
}

/// The kit's own FET parameter file draws a process term again at each
/// reference, so two prints of one term differ; the drawn-once copy that the
/// include set puts in its place keeps one value.
#[test]
fn kit_redraws_each_reference() {
    let (context, bench, cell) = modelled("redraw");
    let job = flow::nominal_job(&context, &bench, &cell, &|_| {}).unwrap();
    let chain = Chain { arc: 0, side: 0, depth: 1, launch_rise: true, slew: chain::middle_slew(&job, 0).unwrap() };
    let (_, window) = chain::nominal(&job, &chain).unwrap();
    let kit_file = kit::process::fet_parameters(&bench.models).unwrap();

    let (parameters, prints, printed) = chain::parameter_prints(&["sw_polycd".to_string(), "sw_polycd".to_string()]);
    let frame = Frame { sample: 0, seed: 5, switches: Switches { process: 1, mismatch: 0 }, die: None, models: None, parameters, prints, printed, between: Vec::new() };
    let deck = chain::deck(&job, &chain, &window, &frame).unwrap();
    let once = format!(".include \"{}\"", bench.drawn_once.display());
    assert!(deck.text.contains(&once), "{}", deck.text);
    let values = |text: &str, files: &[PathBuf]| {
        let outcome = context.runner.run(text, files, &deck.names).unwrap();
        (outcome.get("pr0").unwrap(), outcome.get("pr1").unwrap())
    };
    let (a, b) = values(&deck.text, &deck.files);
    assert_eq!(a, b);
    let kit_text = deck.text.replace(&once, &format!(".include \"{}\"", kit_file.display()));
    let (a, b) = values(&kit_text, &bench.files);
    assert_ne!(a, b);
}

/// Each stage takes the previous output, and the measured edges alternate
/// through an inverting chain.
#[test]
fn chain_deck_wiring() {
    let (context, bench, cell) = modelled("wiring");
    let job = flow::nominal_job(&context, &bench, &cell, &|_| {}).unwrap();
    let window = epav::bench::Window { step: 1e-12, stop: 1e-9 };
    let chain = Chain { arc: 0, side: 0, depth: 2, launch_rise: true, slew: 0.122474 };
    let deck = chain::deck(&job, &chain, &window, &Frame::nominal()).unwrap();
    let text = &deck.text;
    assert_eq!(bench.ports, ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert!(text.contains(&format!("xdrive cramp KAPWR VGND VNB VPB VPWR c0 {CLKINV}\n")), "{text}");
    assert!(text.contains(&format!("xs1 c0 KAPWR VGND VNB VPB VPWR c1 {CLKINV}\n")));
    assert!(text.contains(&format!("xs2 c1 KAPWR VGND VNB VPB VPWR c2 {CLKINV}\n")));
    assert!(text.contains(&format!("xload c2 KAPWR VGND VNB VPB VPWR cend {CLKINV}\n")));
    assert!(text.contains("meas tran d trig v(c0) val=0.9 td=2.000000e-10 rise=1 targ v(c2) val=0.9 td=2.000000e-10 rise=1"), "{text}");
    // the driver's ramp falls, so the first counted input rises
    assert!(text.contains("vramp cramp 0 pwl( 0.000000e0 1.8"), "{text}");
    let odd = Chain { depth: 1, ..chain.clone() };
    assert!(chain::deck(&job, &odd, &window, &Frame::nominal()).unwrap().text.contains("targ v(c1) val=0.9 td=2.000000e-10 fall=1"));
    assert_eq!(chain::data_arc(&cell, None).unwrap(), 0);
    assert!(chain::data_arc(&cell, Some("B")).is_err());
    assert!(chain::deck(&job, &Chain { depth: 0, ..chain.clone() }, &window, &Frame::nominal()).is_err());
}

/// The chains' sample step holds the step rule against a 0.1 ps step at the
/// shallowest and deepest depth.
#[test]
fn chain_step_rule() {
    let (context, bench, cell) = modelled("chainstep");
    let job = flow::nominal_job(&context, &bench, &cell, &|_| {}).unwrap();
    let slew = chain::middle_slew(&job, 0).unwrap();
    for depth in [1, 8] {
        let chain = Chain { arc: 0, side: 0, depth, launch_rise: true, slew };
        let (rule, window) = chain::nominal(&job, &chain).unwrap();
        let fine_window = epav::bench::Window { step: epav::char::FINE_STEP, ..window };
        let (fine, _) = chain::run(&job, &chain, &fine_window, &Frame::nominal()).unwrap();
        assert!(
            epav::char::step_rule_holds(rule.delay, fine.delay),
            "depth {depth}: {:.4} ps at the sample step {:.3} ps, {:.4} ps at 0.1 ps",
            rule.delay * 1e12,
            window.step * 1e12,
            fine.delay * 1e12
        );
    }
}

/// Both launching edges of one depth in one deck: the second transient,
/// reached by `alter` of the ramp, gives what a deck of its own gives, and
/// edges of other depths cannot share a deck.
#[test]
fn two_edges_share_one_deck() {
    let (_context, bench, cell) = modelled("edges");
    let job = flow::nominal_job(&_context, &bench, &cell, &|_| {}).unwrap();
    let slew = chain::middle_slew(&job, 0).unwrap();
    let rise = Chain { arc: 0, side: 0, depth: 2, launch_rise: true, slew };
    let fall = Chain { launch_rise: false, ..rise.clone() };
    let (_, rise_window) = chain::nominal(&job, &rise).unwrap();
    let (alone, fall_window) = chain::nominal(&job, &fall).unwrap();

    let runs = [(&rise, &rise_window), (&fall, &fall_window)];
    let deck = chain::edges_deck(&job, &runs, &Frame::nominal()).unwrap();
    assert_eq!(deck.text.matches("alter @vramp[pwl]").count(), 1, "{}", deck.text);
    assert_eq!(deck.text.matches("\ntran ").count(), 2);
    assert!(deck.text.contains("meas tran e0d ") && deck.text.contains("meas tran e1v "));
    assert!(deck.names.iter().any(|n| n == "e1s"));

    let (measures, _) = chain::run_edges(&job, &runs, &Frame::nominal()).unwrap();
    assert!(measures[0].delay > 0.0 && measures[0].delay != measures[1].delay);
    assert!((measures[1].delay - alone.delay).abs() < 1e-15, "{} against {}", measures[1].delay, alone.delay);
    assert!((measures[1].output_transition - alone.output_transition).abs() < 1e-15);

    let deeper = Chain { depth: 3, ..fall.clone() };
    assert!(chain::edges_deck(&job, &[(&rise, &rise_window), (&deeper, &fall_window)], &Frame::nominal()).is_err());
    assert!(chain::edges_deck(&job, &[], &Frame::nominal()).is_err());
}
