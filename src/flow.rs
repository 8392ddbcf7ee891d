// ---------------------------------------------------------------------------
// flow.rs : characterisation run over the cell list
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{anyhow, bail, Context, Result};
use indicatif::{MultiProgress, ProgressBar, ProgressStyle};
use rayon::prelude::*;

use crate::char::{self, CellOutcome, Job, Miss};
use crate::deck::Bench;
use crate::kit;
use crate::sigma;
use crate::spec::{self, CellEntry};
use crate::variation::factorial::{self, FactorialCell};
use crate::variation::{dies, reference};

// ---------------------------------------------------------------------------
// Set-up
// ---------------------------------------------------------------------------

pub use crate::bench::{cell_bench as bench, setup, Setup};
pub use crate::char::{model, nominal_job, rules};

// ---------------------------------------------------------------------------
// Characterisation
// ---------------------------------------------------------------------------

pub struct Summary {
    pub outcomes: Vec<(String, Result<CellOutcome>)>,
}

/// Printed mismatch variables of one cell, their device sigmas and finger groups.
pub fn mismatch(context: &Setup, cell: &str, bench: &Bench) -> Result<sigma::Mismatch> {
    let subckt = kit::read_subckt(&context.paths.netlist, cell)?;
    let variables = kit::mismatch::variables(&subckt, &bench.models, "xdut")?;
    let sigmas = kit::mismatch::device_sigmas(&context.section, &variables, &context.runner, &context.build)?;
    Ok(sigma::Mismatch { variables, sigmas, groups: kit::mismatch::finger_groups(&subckt) })
}

/// Sigma tables of one characterised cell from its Monte Carlo samples.
pub fn monte_carlo(context: &Setup, entry: &CellEntry, job: &Job, outcome: &mut CellOutcome) -> Result<()> {
    let mismatch = mismatch(context, &entry.name, job.bench)?;
    let settings = sigma::Settings::from_spec(&context.spec);
    let sampler = sigma::Sampler::new(job, &outcome.result, &mismatch, &settings, sigma::SWITCHES);
    let found = sigma::characterise(&sampler)?;
    outcome.notes.push(format!(
        "{}: {} shared samples a point, {} point-samples, {:.1} cpu-s in ngspice",
        entry.name, found.refinement.samples, found.refinement.point_samples, found.refinement.cpu_seconds
    ));
    outcome.notes.extend(found.notes.iter().cloned());
    outcome.sigma_rows = found.rows.clone();
    outcome.refinement = Some(found.refinement.clone());
    let mut result = outcome.result.clone();
    sigma::apply(&mut result, found, &mut outcome.misses);
    outcome.result = result;
    Ok(())
}

/// Device sigma of every printed variable of the listed cells, from the kit's
/// expressions, by geometry key.
pub fn kit_device_sigmas(context: &Setup) -> Result<BTreeMap<String, f64>> {
    let mut sigmas = BTreeMap::new();
    for entry in &context.cells {
        let subckt = kit::read_subckt(&context.paths.netlist, &entry.name)?;
        let bench = bench(context, &subckt)?;
        let variables = kit::mismatch::variables(&subckt, &bench.models, "xdut")?;
        for (key, device) in kit::mismatch::device_sigmas(&context.section, &variables, &context.runner, &context.build)? {
            sigmas.insert(key, device.sigma);
        }
    }
    Ok(sigmas)
}

/// Cells that get Monte Carlo sigma tables: every listed cell, the spec's [ci] cells, or none.
pub fn monte_carlo_cells(context: &Setup, which: &str) -> Result<Vec<String>> {
    let listed = context.cells.iter().map(|c| c.name.clone());
    Ok(match which {
        "all" => listed.collect(),
        "ci" => listed.filter(|name| context.spec.ci.cells.contains(name)).collect(),
        "none" => Vec::new(),
        other => bail!("--monte-carlo takes all, ci or none, not '{other}'"),
    })
}

pub fn characterise(context: &Setup, jobs: usize, monte_carlo_cells: &[String]) -> Result<Summary> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let bars = MultiProgress::new();
    let style = ProgressStyle::with_template("{prefix:>7} {bar:30} {pos}/{len} {msg}").map_err(|e| anyhow!("{e}"))?;
    let cells_bar = bars.add(ProgressBar::new(context.cells.len() as u64).with_style(style.clone()).with_prefix("cells"));
    let points_bar = bars.add(ProgressBar::new(0).with_style(style).with_prefix("points"));
    let progress = |count: usize| points_bar.inc(count as u64);
    let results = Mutex::new(Vec::new());

    // A latch starts first: its constraint refinement is a long chain of
    // bisection stages, which the other cells' work can then run beside.
    let mut queue: Vec<&CellEntry> = context.cells.iter().collect();
    queue.sort_by_key(|entry| entry.kind.as_deref() != Some("latch"));
    pool.install(|| {
        queue.par_iter().for_each(|entry| {
            let outcome = (|| -> Result<CellOutcome> {
                let (bench, cell) = model(context, entry)?;
                let shipped_cell = context.shipped.cell(&entry.name)?;
                let mut planned = 0;
                for arc in &cell.arcs {
                    let (slews, loads) = shipped_cell.grid(&arc.output, &arc.input)?;
                    planned += 2 * slews.len() * loads.len();
                }
                points_bar.inc_length(planned as u64);
                let job = nominal_job(context, &bench, &cell, &progress)?;
                let mut outcome = char::characterise_all(&job, rules(context))?;
                if monte_carlo_cells.contains(&entry.name) {
                    monte_carlo(context, entry, &job, &mut outcome).with_context(|| format!("{} Monte Carlo", entry.name))?;
                }
                Ok(outcome)
            })();
            cells_bar.inc(1);
            cells_bar.set_message(entry.name.trim_start_matches("sky130_fd_sc_hd__").to_string());
            // bars draw only on a terminal, so logs get a line a cell
            if cells_bar.is_hidden() {
                eprintln!(
                    "char: cells {}/{}, points {} ({} done)",
                    cells_bar.position(),
                    context.cells.len(),
                    points_bar.position(),
                    entry.name.trim_start_matches("sky130_fd_sc_hd__")
                );
            }
            results.lock().unwrap().push((entry.name.clone(), outcome));
        })
    });
    cells_bar.finish();
    points_bar.finish();

    let mut outcomes = results.into_inner().unwrap();
    let order: BTreeMap<&String, usize> = context.cells.iter().enumerate().map(|(i, c)| (&c.name, i)).collect();
    outcomes.sort_by_key(|(name, _)| order[name]);
    Ok(Summary { outcomes })
}

/// Writes one library per characterised cell, and the list of misses.
pub fn write(context: &Setup, summary: &Summary, library: &str) -> Result<Vec<Miss>> {
    // libraries of this run's cells only, so a run of one cell keeps the others
    let folder = context.build.join("lib/cells");
    fs::create_dir_all(&folder)?;
    for (name, _) in &summary.outcomes {
        let path = folder.join(format!("{name}.lib"));
        if path.exists() {
            fs::remove_file(&path)?;
        }
    }
    let mut misses = Vec::new();
    let mut notes = String::new();
    for (name, outcome) in &summary.outcomes {
        match outcome {
            Ok(outcome) => {
                misses.extend(outcome.misses.iter().cloned());
                fs::create_dir_all(context.build.join("char"))?;
                fs::write(context.build.join(format!("char/{name}.points")), outcome.points.join("\n") + "\n")?;
                if !outcome.sigma_rows.is_empty() {
                    fs::create_dir_all(context.build.join("char/sigma"))?;
                    let rows = format!("{}\n{}\n", sigma::TSV_HEADER, outcome.sigma_rows.join("\n"));
                    fs::write(context.build.join(format!("char/sigma/{name}.tsv")), rows)?;
                }
                if let Some(refinement) = &outcome.refinement {
                    fs::write(context.build.join(format!("char/sigma/{name}.centres.tsv")), sigma::report::verdict_rows(&refinement.verdicts))?;
                }
                if !outcome.constraint_points.is_empty() {
                    fs::write(context.build.join(format!("char/{name}.constraints")), outcome.constraint_points.join("\n") + "\n")?;
                }
                for note in &outcome.notes {
                    notes += &format!("{note}\n");
                }
                if outcome.result.arcs.is_empty() {
                    misses.push(Miss { cell: name.clone(), arc: "*".into(), reason: "no arc characterised".into() });
                    continue;
                }
                let text = crate::liberty::write_library(&context.shipped, library, std::slice::from_ref(&outcome.result))?;
                fs::write(folder.join(format!("{name}.lib")), text)?;
            }
            Err(error) => misses.push(Miss { cell: name.clone(), arc: "*".into(), reason: format!("{error:#}") }),
        }
    }
    let mut list = String::new();
    for miss in &misses {
        list += &format!("{}/{}\t{}\n", miss.cell, miss.arc, miss.reason.replace('\n', " "));
    }
    fs::create_dir_all(context.build.join("char"))?;
    fs::write(context.build.join("char/misses.txt"), &list)?;
    fs::write(context.build.join("char/grids.txt"), &notes)?;
    let log = context.runner.stats.lock().unwrap().log.join("\n");
    fs::write(context.build.join("char/runs.tsv"), log + "\n")?;
    Ok(misses)
}

// ---------------------------------------------------------------------------
// Depth derates
// ---------------------------------------------------------------------------

/// Chains of each chosen cell, and its derates written into its library, or
/// taken out of it where they miss the rules on depth. A derate that breaks
/// the bounds fails the write.
pub fn aocv(context: &Setup, jobs: usize, chosen: &[String], library_dir: &Path) -> Result<(Vec<crate::aocv::CellChains>, Vec<Miss>)> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let spec = &context.spec;
    let mut found = Vec::new();
    let mut misses = Vec::new();
    for entry in context.cells.iter().filter(|e| chosen.contains(&e.name)) {
        let (bench, cell) = model(context, entry)?;
        let job = nominal_job(context, &bench, &cell, &|_| {})?;
        let mismatch = mismatch(context, &entry.name, &bench)?;
        let plan = crate::aocv::Plan {
            arc: crate::chain::data_arc(&cell, entry.chain_pin())?,
            depths: spec.aocv.fit_depths.clone(),
            samples: spec.monte_carlo.table_samples,
            raised: spec.monte_carlo.raised_samples,
            seed: spec.monte_carlo.table_seed,
            resamples: sigma::RESAMPLES,
            spatial: spec.aocv.clone(),
        };
        let chains = pool.install(|| crate::aocv::run(&job, &mismatch, &plan, &context.build)).with_context(|| format!("{} chains", entry.name))?;
        let table = crate::aocv::distance::table(&chains.distance_derates, &crate::aocv::fit::TABLE_DEPTHS, &spec.aocv.distances_um)?;
        let derates = crate::liberty::CellDerates { depths: table.depths, distances: table.distances, early: table.early, late: table.late };

        let path = library_dir.join(format!("{}.lib", entry.name));
        let text = fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let verdict = crate::qa::derate_rules(&derates).with_context(|| format!("{} derates", entry.name))?;
        let written = match verdict {
            None => crate::liberty::write_derates(&text, &entry.name, &derates)?,
            Some(reason) => {
                misses.push(Miss { cell: entry.name.clone(), arc: crate::qa::DERATE_MISS.to_string(), reason });
                crate::liberty::drop_derates(&text, &entry.name)?.0
            }
        };
        fs::write(&path, written).with_context(|| format!("writing {}", path.display()))?;
        fs::create_dir_all(context.build.join("aocv"))?;
        fs::write(context.build.join(format!("aocv/{}.tsv", entry.name)), crate::aocv::report::tsv(&chains))?;
        fs::write(context.build.join(format!("aocv/{}.process.tsv", entry.name)), crate::aocv::report::process_tsv(&chains))?;
        fs::write(context.build.join(format!("aocv/{}.process-fit.tsv", entry.name)), crate::aocv::report::process_fit_tsv(&chains))?;
        found.push(chains);
    }
    Ok((found, misses))
}

// ---------------------------------------------------------------------------
// Merge
// ---------------------------------------------------------------------------

/// Merges complete per-cell libraries into one. Headers must agree apart from
/// their delay templates, which are joined ahead of the first cell.
pub fn merge(inputs: &[PathBuf], output: &Path) -> Result<()> {
    use liberty_parser::ast::{GroupItem, LibertyAst};
    let mut merged: Option<(String, String, Vec<GroupItem>)> = None;
    let mut first_header: Vec<GroupItem> = Vec::new();
    let header_of = |items: &[GroupItem]| -> Vec<GroupItem> {
        items
            .iter()
            .filter(|item| !matches!(item, GroupItem::Group(kind, _, _) if kind == "cell" || kind == "lu_table_template" || kind == "ocv_table_template"))
            .cloned()
            .collect()
    };
    for path in inputs {
        let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let ast = LibertyAst::from_string(&text).map_err(|e| anyhow!("{}: {e:?}", path.display()))?;
        let [GroupItem::Group(kind, name, items)] = ast.0.as_slice() else {
            bail!("{}: expected one library group", path.display());
        };
        if kind != "library" {
            bail!("{}: top group is {kind}, not library", path.display());
        }
        match &mut merged {
            None => {
                first_header = header_of(items);
                merged = Some((kind.clone(), name.clone(), items.clone()));
            }
            Some((_, first_name, target)) => {
                if *name != *first_name || header_of(items) != first_header {
                    bail!("{}: header differs from {}", path.display(), inputs[0].display());
                }
                for item in items {
                    let GroupItem::Group(kind, name, _) = item else { continue };
                    let known = target.iter().any(|t| matches!(t, GroupItem::Group(k, n, _) if k == kind && n == name));
                    match kind.as_str() {
                        "lu_table_template" | "ocv_table_template" if known => {}
                        "lu_table_template" | "ocv_table_template" => {
                            let at = target
                                .iter()
                                .position(|t| matches!(t, GroupItem::Group(k, _, _) if k == "cell"))
                                .unwrap_or(target.len());
                            target.insert(at, item.clone());
                        }
                        "cell" if known => bail!("{}: cell {name} is in two inputs", path.display()),
                        "cell" => target.push(item.clone()),
                        _ => {}
                    }
                }
            }
        }
    }
    let (kind, name, items) = merged.ok_or_else(|| anyhow!("nothing to merge"))?;
    let mut text = String::new();
    crate::liberty::render(&GroupItem::Group(kind, name, items), 0, &mut text);
    fs::write(output, text)?;
    Ok(())
}

// ---------------------------------------------------------------------------
// Step rule
// ---------------------------------------------------------------------------

pub fn step_rule(context: &Setup, jobs: usize) -> Result<Vec<char::StepCheck>> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let results: Vec<Result<Vec<char::StepCheck>>> = pool.install(|| {
        context
            .cells
            .par_iter()
            .map(|entry| {
                let (bench, cell) = model(context, entry)?;
                let job = nominal_job(context, &bench, &cell, &|_| {})?;
                char::step_rule(&job)
            })
            .collect()
    });
    let mut checks = Vec::new();
    for result in results {
        checks.extend(result?);
    }
    Ok(checks)
}

/// The Monte Carlo step against the reference step, same seeds, for each chosen cell.
pub fn sigma_step(context: &Setup, jobs: usize, chosen: &[String]) -> Result<Vec<sigma::StepFigure>> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let mut figures = Vec::new();
    for entry in context.cells.iter().filter(|e| chosen.contains(&e.name)) {
        let (bench, cell) = model(context, entry)?;
        let job = nominal_job(context, &bench, &cell, &|_| {})?;
        let found = pool.install(|| -> Result<Vec<sigma::StepFigure>> {
            let nominal = char::characterise_all(&job, rules(context))?;
            let mismatch = mismatch(context, &entry.name, &bench)?;
            let coarse_settings = sigma::Settings::from_spec(&context.spec);
            let fine_settings = sigma::Settings { step: sigma::StepRule::Reference, ..coarse_settings.clone() };
            let coarse = sigma::Sampler::new(&job, &nominal.result, &mismatch, &coarse_settings, sigma::SWITCHES);
            let fine = sigma::Sampler::new(&job, &nominal.result, &mismatch, &fine_settings, sigma::SWITCHES);
            sigma::step_test(&coarse, &fine)
        })?;
        figures.extend(found);
    }
    Ok(figures)
}

// ---------------------------------------------------------------------------
// Refinement noise
// ---------------------------------------------------------------------------

/// Every judged centre of one cell's sigma grids run again on a second table
/// seed. The table seed's runs come from the cache of the characterisation.
pub fn refinement_noise(context: &Setup, jobs: usize, cell_name: &str, seed: u64) -> Result<(Vec<sigma::noise::NoiseRow>, f64)> {
    let entry = context.cells.iter().find(|e| e.name == cell_name).ok_or_else(|| anyhow!("{cell_name} is not in the cell list"))?;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let (bench, cell) = model(context, entry)?;
    let job = nominal_job(context, &bench, &cell, &|_| {})?;
    pool.install(|| {
        let nominal = char::characterise_all(&job, rules(context))?;
        let mismatch = mismatch(context, &entry.name, &bench)?;
        let first_settings = sigma::Settings::from_spec(&context.spec);
        let second_settings = sigma::Settings { seed, ..first_settings.clone() };
        let first = sigma::Sampler::new(&job, &nominal.result, &mismatch, &first_settings, sigma::SWITCHES);
        let second = sigma::Sampler::new(&job, &nominal.result, &mismatch, &second_settings, sigma::SWITCHES);
        let found = sigma::characterise(&first)?;
        let rows = sigma::noise::repeat(&first, &second, &found.refinement.verdicts)?;
        Ok((rows, second.cpu_seconds()))
    })
}

// ---------------------------------------------------------------------------
// Factorial of global and local variation
// ---------------------------------------------------------------------------

/// The replicated 2x2 factorial on each chosen cell, with the split's cross-checks
/// on the spec's study cell, which must be among them, and the global-only cell
/// of each cell of `held` against the reference dies.
pub fn factorial(context: &Setup, jobs: usize, chosen: &[String], held: &[String], sigma_dir: &Path) -> Result<(Vec<FactorialCell>, reference::Held)> {
    let study = &context.spec.study;
    if !chosen.contains(&study.die_cell) {
        bail!("the study cell {} is not among the chosen cells, so the split cannot be cross-checked", study.die_cell);
    }
    if let Some(name) = held.iter().find(|name| !chosen.contains(name)) {
        bail!("{name} is held to the reference dies but has no factorial in this run");
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let settings = sigma::Settings::from_spec(&context.spec);
    let mut cells = Vec::new();
    let mut dies: Option<(reference::Draws, Vec<reference::ReferenceDie>)> = None;
    let mut pairs = Vec::new();
    let mut reference_cpu = 0.0;
    for entry in context.cells.iter().filter(|e| chosen.contains(&e.name)) {
        let (bench, cell) = model(context, entry)?;
        let job = nominal_job(context, &bench, &cell, &|_| {})?;
        let mut before = 0.0;
        let mut held_cpu = 0.0;
        let found = pool.install(|| -> Result<(Vec<factorial::Figure>, Option<factorial::CrossChecks>)> {
            let nominal = char::characterise_all(&job, rules(context))?;
            before = context.runner.stats.lock().unwrap().cpu_seconds;
            let mismatch = mismatch(context, &entry.name, &bench)?;
            let figures = factorial::run_cell(&job, &nominal.result, &mismatch, &settings, study.replicates)?;

            // global-only cell against the reference dies, drawn once for every cell
            if held.contains(&entry.name) {
                let start = context.runner.stats.lock().unwrap().cpu_seconds;
                if dies.is_none() {
                    let kit_file = kit::process::fet_parameters(&bench.models)?;
                    let draws = reference::Draws::new(
                        &context.runner,
                        &context.root.join("decks"),
                        &context.section.params,
                        &kit_file,
                        context.spec.monte_carlo.check_seed,
                        &context.build.join("reference"),
                    )?;
                    let drawn = draws.draw_all(context.spec.monte_carlo.check_samples)?;
                    dies = Some((draws, drawn));
                }
                let (_, drawn) = dies.as_ref().expect("drawn above");
                let values = reference::run_cell(&job, &nominal.result, &mismatch, &settings, &figures, drawn)?;
                for (figure, reference) in figures.iter().zip(values) {
                    pairs.push((figure.label(), figure.values[1].clone(), reference));
                }
                held_cpu = context.runner.stats.lock().unwrap().cpu_seconds - start;
            }
            if entry.name != study.die_cell {
                return Ok((figures, None));
            }

            // sigma_L against the POCV table, G-L- against the nominal table
            let path = sigma_dir.join(format!("{}.tsv", entry.name));
            let tsv = fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
            let agreements = factorial::cross_checks(&figures, &tsv)?;
            let locations = figures
                .iter()
                .map(|figure| factorial::table_value(&nominal.result, context.shipped.time_unit_ns, figure).map(|value| (figure.fits.nominal, value)))
                .collect::<Result<Vec<_>>>()?;
            Ok((figures, Some(factorial::CrossChecks { agreements, locations })))
        })?;
        reference_cpu += held_cpu;
        let cpu_seconds = context.runner.stats.lock().unwrap().cpu_seconds - before - held_cpu;
        cells.push(FactorialCell { cell: entry.name.clone(), figures: found.0, split: found.1, cpu_seconds });
    }
    let count = dies.as_ref().map_or(0, |(_, d)| d.len());
    let comparisons = if held.is_empty() { Vec::new() } else { reference::compare(&pairs)? };
    Ok((cells, reference::Held { dies: count, seed: context.spec.monte_carlo.check_seed, comparisons, cpu_seconds: reference_cpu }))
}

// ---------------------------------------------------------------------------
// Constraints run again
// ---------------------------------------------------------------------------

/// A second simulation of every latch's written constraint tables.
pub fn confirm(context: &Setup, jobs: usize) -> Result<Vec<char::constraint::Confirmation>> {
    latches(context, jobs, &char::constraint::confirm)
}

/// Every latch's constraint search at its own step against the table step rule's.
pub fn constraint_step_rule(context: &Setup, jobs: usize) -> Result<Vec<char::constraint::StepCheck>> {
    latches(context, jobs, &char::constraint::step_check)
}

/// Every latch's written constraint tables searched between their grid points,
/// at the kit's check points and at the points of the list at `points`.
pub fn constraint_between(context: &Setup, jobs: usize, points: &Path) -> Result<Vec<char::constraint::Between>> {
    let listed = spec::read_check_points(points, &context.cells)?;
    latches(context, jobs, &|job, written, rules| char::constraint::between(job, written, rules, &listed))
}

type LatchCheck<'a, T> = dyn Fn(&Job, &kit::shipped::ShippedCell, char::constraint::Rules) -> Result<Vec<T>> + Sync + 'a;

/// Runs `check` on each latch of the cell list against its written library.
fn latches<T: Send>(context: &Setup, jobs: usize, check: &LatchCheck<'_, T>) -> Result<Vec<T>> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let mut all = Vec::new();
    for entry in context.cells.iter().filter(|e| e.kind.as_deref() == Some("latch")) {
        let path = context.build.join(format!("lib/cells/{}.lib", entry.name));
        let written = kit::shipped::read(&path)?;
        let (bench, cell) = model(context, entry)?;
        let job = nominal_job(context, &bench, &cell, &|_| {})?;
        let found = pool.install(|| check(&job, written.cell(&entry.name)?, rules(context)))?;
        all.extend(found);
    }
    if all.is_empty() {
        bail!("no latch in the cell list has constraints to run again");
    }
    Ok(all)
}

// ---------------------------------------------------------------------------
// Pooled versus individual dies
// ---------------------------------------------------------------------------

/// OpenSTA on one path in `mode` (derated or pocv) by tcl/path.tcl, with
/// the instances placed by the table at `placement`. A run that exits
/// badly or prints an error or warning fails with its text.
pub fn sta_path(root: &Path, library: &Path, netlist: &Path, placement: &Path, path: &crate::check::path::PathReference, mode: &str, depth: usize) -> Result<String> {
    let absolute = |p: &Path| fs::canonicalize(p).with_context(|| format!("{} is not there", p.display()));
    let output = std::process::Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root.join("tcl/path.tcl"))
        .env("EPAV_PATH_LIBS", absolute(library)?)
        .env("EPAV_PATH_NETLIST", absolute(netlist)?)
        .env("EPAV_PATH_PLACEMENT", absolute(placement)?)
        .env("EPAV_PATH_TOP", format!("path_{}", path.name))
        .env("EPAV_PATH_MODE", mode)
        .env("EPAV_PATH_DEPTH", depth.to_string())
        .env("EPAV_PATH_SLEW", format!("{}", path.slew))
        .env("EPAV_PATH_LAUNCH", &path.launch)
        .env("EPAV_PATH_CLOCKED", if path.latch { "1" } else { "0" })
        .env("EPAV_PATH_END", "y")
        .output()
        .context("running sta, which must be on PATH")?;
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    if !output.status.success() || text.lines().any(|l| l.starts_with("Error") || l.starts_with("Warning")) {
        bail!("OpenSTA on path {} ({mode}) failed:\n{text}", path.name);
    }
    Ok(text)
}

/// The ring oscillator of the die cell at nominal and under each condition.
pub fn ring(context: &Setup, jobs: usize) -> Result<crate::aocv::ring::Study> {
    let spec = &context.spec;
    let entry = context
        .cells
        .iter()
        .find(|e| e.name == spec.study.die_cell)
        .ok_or_else(|| anyhow!("the ring's stage {} is not in the cell list", spec.study.die_cell))?;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let (bench, cell) = model(context, entry)?;
    let job = nominal_job(context, &bench, &cell, &|_| {})?;
    let plan = crate::aocv::ring::Plan {
        arc: crate::chain::data_arc(&cell, entry.chain_pin())?,
        stages: spec.ring.stages,
        samples: spec.ring.samples,
        seed: spec.monte_carlo.table_seed,
    };
    pool.install(|| crate::aocv::ring::study(&job, &plan)).with_context(|| format!("{} ring", entry.name))
}

pub fn dies(context: &Setup, jobs: usize, count: usize) -> Result<dies::Study> {
    let study = &context.spec.study;
    if count < 2 || count > study.dies {
        bail!("{count} dies asked for; the study takes 2 to {}", study.dies);
    }
    let entry = context
        .cells
        .iter()
        .find(|e| e.name == study.die_cell)
        .ok_or_else(|| anyhow!("the die cell {} is not in the cell list", study.die_cell))?;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build()?;
    let (bench, cell) = model(context, entry)?;
    let job = nominal_job(context, &bench, &cell, &|_| {})?;
    let subckt = kit::read_subckt(&context.paths.netlist, &entry.name)?;
    let variables = kit::mismatch::variables(&subckt, &bench.models, "xdut")?;
    let plan = dies::Plan {
        arc: crate::chain::data_arc(&cell, entry.chain_pin())?,
        depths: context.spec.aocv.fit_depths.clone(),
        dies: count,
        samples: study.local_samples,
        seed: context.spec.monte_carlo.table_seed,
        folder: context.build.join("dies"),
    };
    pool.install(|| dies::run(&job, &plan, &variables))
}
