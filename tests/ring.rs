// ---------------------------------------------------------------------------
// ring.rs : the ring's measure, plan and comparison with the library
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use epav::aocv::ring::{self, Plan, CROSSINGS, CYCLES, SETTLE_CYCLES};
use epav::bench::{Switches, Window};
use epav::flow::{self, Setup};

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

/// The ring's own measure lines on two pulse sources of known timing: r0
/// rises through 0.9 V at 115 ps and falls at 315 ps every 400 ps, and r1
/// falls 35 ps after each rise (a 20 ps edge) and rises 37 ps after each
/// fall (a 24 ps edge).
#[test]
fn period_of_a_synthetic_waveform() {
    let context = context("ring-synthetic");
    let thresholds = &context.shipped.thresholds;
    let vdd = context.spec.corner().voltage;
    assert_eq!(vdd, 1.8, "the pulse levels below are written for 1.8 V");
    let (lines, names) = ring::measures(thresholds, vdd, CROSSINGS);
    let deck = format!(
        "* synthetic ring nodes\n\
         vr0 r0 0 pulse(0 1.8 100p 30p 30p 170p 400p)\n\
         vr1 r1 0 pulse(1.8 0 140p 20p 24p 180p 400p)\n\
         .control\nset num_threads=1\nset numdgt=15\ntran 1p 3n 0 1p\n{lines}.endc\n.end\n"
    );
    let outcome = context.runner.run(&deck, &[], &names).unwrap();
    let found = ring::evaluate(&ring::read(&outcome, CROSSINGS).unwrap(), SETTLE_CYCLES, CYCLES).unwrap();
    let ps = |v: f64| v * 1e12;
    assert!((ps(found.period) - 400.0).abs() < 0.01, "period {} ps", ps(found.period));
    assert!((ps(found.fall_delay) - 35.0).abs() < 0.01, "fall delay {} ps", ps(found.fall_delay));
    assert!((ps(found.rise_delay) - 37.0).abs() < 0.01, "rise delay {} ps", ps(found.rise_delay));
    // 20-80% of a linear edge is 0.6 of it
    let share = thresholds.slew_upper_rise - thresholds.slew_lower_rise;
    assert!((ps(found.rise_transition) - share * 24.0).abs() < 0.01, "rise transition {} ps", ps(found.rise_transition));
    assert!((ps(found.fall_transition) - share * 20.0).abs() < 0.01, "fall transition {} ps", ps(found.fall_transition));

    // a window that ends before the last crossings fails its measure
    let short = deck.replace("tran 1p 3n", "tran 1p 1.8n");
    let outcome = context.runner.run(&short, &[], &names).unwrap();
    assert!(ring::read(&outcome, CROSSINGS).is_err());
}

/// An even ring is refused before any deck is written.
#[test]
fn even_stage_count_fails() {
    let context = context("ring-even");
    let (bench, cell) = flow::model(&context, &context.cells[0]).unwrap();
    let job = flow::nominal_job(&context, &bench, &cell, &|_| {}).unwrap();
    let window = Window { step: 1e-12, stop: 3e-9 };
    let plan = |stages| Plan { arc: 0, stages, samples: 2, seed: 1 };
    assert!(ring::deck(&job, &plan(7), &window, "nominal", 0, 1, Switches::OFF).is_ok());
    for stages in [6, 1] {
        let Err(error) = ring::deck(&job, &plan(stages), &window, "nominal", 0, 1, Switches::OFF) else { panic!("a ring of {stages} stages was written") };
        let error = error.to_string();
        assert!(error.contains("does not oscillate"), "{error}");
    }
    assert!(ring::study(&job, &plan(8)).is_err());
}

/// The committed ring's nominal stage delay against the committed sample
/// library, worked out from the printed figures: T = 396.766175 ps gives
/// T/14 = 28.340441 ps. cell_rise at slew 0.019565975 ns (the fall
/// transition) and load 0.008989777778 pF (A's rise_capacitance) lies 0.732991
/// of the way from slew 0.01 to 0.0230506 and 0.454324 from load 0.00581031 to
/// 0.012808555, between 0.01903718, 0.0280902, 0.02476138 and 0.03380159 ns:
/// 27.341703 ps. cell_fall at 0.021579643 ns and 0.008984555556 pF (0.887288
/// and 0.453577) between 0.02032929, 0.0300529, 0.02440271 and 0.03423765 ns:
/// 28.398802 ps. Their mean is 27.870252 ps.
#[test]
fn stage_delay_against_a_hand_calculation() {
    let runs = ring::parse_tsv(&std::fs::read_to_string(root().join("reports/ring.tsv")).unwrap()).unwrap();
    let text = std::fs::read_to_string(root().join("samples/epav_lpflow_clkinvkapwr_4.lib")).unwrap();
    let library = epav::kit::shipped::parse(&text).unwrap();
    let found = epav::report::ring::stage_delay(&library, &runs).unwrap();
    assert!((runs.nominal.period * 1e12 - 396.766175).abs() < 1e-6, "the committed ring's period moved");
    assert!((found.ring - 28.340441).abs() < 1e-5, "{}", found.ring);
    assert!((found.rise.table_delay - 27.341703).abs() < 1e-5, "{}", found.rise.table_delay);
    assert!((found.fall.table_delay - 28.398802).abs() < 1e-5, "{}", found.fall.table_delay);
    assert!((found.table - 27.870252).abs() < 1e-5, "{}", found.table);

    // a library without the cell's cell_fall, or without its derates, fails
    let no_fall = text.replacen("cell_fall (", "cell_gone (", 1);
    let error = format!("{:#}", epav::report::ring::stage_delay(&epav::kit::shipped::parse(&no_fall).unwrap(), &runs).unwrap_err());
    assert!(error.contains("no cell_fall"), "{error}");
    let summaries: Vec<_> = runs.periods.iter().map(|(c, p)| ring::summary(*c, p).unwrap()).collect();
    let derate = epav::report::ring::derate_ratio(&text, &runs, &summaries).unwrap();
    assert_eq!(derate.depth, 14);
    let no_derates = text.replace("ocv_derate_group", "ocv_derate_gone");
    assert!(epav::report::ring::derate_ratio(&no_derates, &runs, &summaries).is_err());
}
