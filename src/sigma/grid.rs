// ---------------------------------------------------------------------------
// sigma/grid.rs : sigma table grids, their refinement and raising
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Result};

use super::estimate::Estimate;
use super::{side_points, Figure, Sampler};
use crate::char::{ArcTables, SigmaTables, Table};
pub use crate::char::refinement::{Axes, EdgePoint, EdgeSummary, Refinement, Verdict};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// A grid cell whose largest corner sigma exceeds this has its centre run.
pub const CENTRE_SIGMA_PS: f64 = 1.2;
/// Rounds of grid refinement.
pub const REFINE_ROUNDS: usize = 1;
/// A raised count is rounded up to a multiple of this.
pub const RAISE_STEP: usize = 10;

// ---------------------------------------------------------------------------
// Raising
// ---------------------------------------------------------------------------

/// Samples at which an estimate's delta spread is predicted to meet `bar`,
/// from its scaling with one over the root of the residual degrees of freedom,
/// rounded up to a multiple of RAISE_STEP and capped at `cap`. An estimate
/// within the bar keeps its count.
pub fn predicted_samples(estimate: &Estimate, bar: f64, cap: usize) -> usize {
    let samples = estimate.samples;
    if estimate.delta_spread <= bar || samples >= cap {
        return samples;
    }
    let terms = estimate.kept.len();
    let freedom = samples.saturating_sub(terms + 1) as f64;
    let wanted = freedom * (estimate.delta_spread / bar).powi(2);
    if !(wanted.is_finite() && wanted < cap as f64) {
        return cap;
    }
    let count = terms + 1 + wanted.ceil() as usize;
    (count.div_ceil(RAISE_STEP) * RAISE_STEP).min(cap)
}

impl Figure {
    pub fn samples(&self) -> usize {
        self.delay.samples
    }

    /// The count this figure's point is raised to next, if any: the predicted
    /// count from its first `base` samples, then `cap` where it is still over
    /// the bar at that count.
    pub fn raise_to(&self, base: usize, bar: f64, cap: usize) -> Option<usize> {
        if self.worst_spread() <= bar || self.samples() >= cap {
            return None;
        }
        if self.samples() > base {
            return Some(cap);
        }
        Some(predicted_samples(&self.delay, bar, cap).max(predicted_samples(&self.transition, bar, cap)))
    }
}

// ---------------------------------------------------------------------------
// Refinement rules
// ---------------------------------------------------------------------------

/// Delay and transition sigma of one figure.
pub fn pair(figure: &Figure) -> [f64; 2] {
    [figure.delay.sigma, figure.transition.sigma]
}

/// Centre less bilinear interpolation of its four corners (their mean), in
/// delay and transition sigma.
pub fn centre_miss(centre: [f64; 2], corners: [[f64; 2]; 4]) -> [f64; 2] {
    let mut miss = [0.0; 2];
    for (t, value) in miss.iter_mut().enumerate() {
        *value = centre[t] - 0.25 * corners.iter().map(|c| c[t]).sum::<f64>();
    }
    miss
}

/// Edge midpoint less linear interpolation of the edge's two ends.
pub fn edge_miss(midpoint: [f64; 2], ends: [[f64; 2]; 2]) -> [f64; 2] {
    [midpoint[0] - 0.5 * (ends[0][0] + ends[1][0]), midpoint[1] - 0.5 * (ends[0][1] + ends[1][1])]
}

/// Whether a miss exceeds `bar` in delay or transition sigma.
pub fn over(miss: [f64; 2], bar: f64) -> bool {
    miss.iter().any(|m| m.abs() > bar)
}

/// Whether a centre misses the mean of its four corners by more than `refine_ps`
/// in delay or transition sigma.
pub fn centre_misses(centre: [f64; 2], corners: [[f64; 2]; 4], refine_ps: f64) -> bool {
    over(centre_miss(centre, corners), refine_ps)
}

/// Whether a grid cell's largest corner sigma asks for its centre.
pub fn centre_needed(corners: [[f64; 2]; 4]) -> bool {
    corners.iter().flatten().any(|&s| s > CENTRE_SIGMA_PS)
}

/// Axes added at a missed centre: each whose edge midpoint misses linear
/// interpolation along its edge by more than half of `refine_ps`, and both
/// where neither does.
pub fn axes_to_add(slew_miss: [f64; 2], load_miss: [f64; 2], refine_ps: f64) -> Axes {
    match (over(slew_miss, 0.5 * refine_ps), over(load_miss, 0.5 * refine_ps)) {
        (true, false) => Axes::Slew,
        (false, true) => Axes::Load,
        _ => Axes::Both,
    }
}

/// One point of an arc edge and the samples it is run to.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Wanted {
    pub arc: usize,
    pub output_rise: bool,
    pub point: (f64, f64),
    pub samples: usize,
}

/// The two edge midpoints through a grid cell's centre: half way along the slew
/// edge at the larger load, and half way along the load edge at the larger slew.
pub fn edge_midpoints(slews: [f64; 2], loads: [f64; 2]) -> [EdgePoint; 2] {
    let slew_mid = 0.5 * (slews[0] + slews[1]);
    let load_mid = 0.5 * (loads[0] + loads[1]);
    [
        EdgePoint { point: (slew_mid, loads[1]), ends: [(slews[0], loads[1]), (slews[1], loads[1])] },
        EdgePoint { point: (slews[1], load_mid), ends: [(slews[1], loads[0]), (slews[1], loads[1])] },
    ]
}

/// Inserts a value into a sorted index, once.
pub fn insert_sorted(index: &mut Vec<f64>, value: f64) {
    if index.iter().all(|v| (v - value).abs() > 1e-12 * value.abs().max(1e-12)) {
        index.push(value);
        index.sort_by(f64::total_cmp);
    }
}

pub fn grid_key(slew: f64, load: f64) -> String {
    format!("{slew:.9e}:{load:.9e}")
}

// ---------------------------------------------------------------------------
// Cell result
// ---------------------------------------------------------------------------

pub struct CellSigma {
    /// Per arc of the nominal result: its sigma tables, or why it has none.
    pub tables: Vec<Result<SigmaTables, String>>,
    /// Every written figure, as TSV rows.
    pub rows: Vec<String>,
    pub notes: Vec<String>,
    pub refinement: Refinement,
}

pub const TSV_HEADER: &str = "arc\tedge\twhat\tslew\tload\tsamples\tsigma_ps\tplain_ps\tdelta_spread_ps\tbootstrap_ps\tplain_bootstrap_ps\tr_squared";

/// Index in the cell model of the arc of a nominal result.
pub fn arc_index(cell: &crate::cell::Cell, tables: &ArcTables) -> Result<usize> {
    cell.arcs
        .iter()
        .position(|a| a.input == tables.arc.input && a.output == tables.arc.output && a.timing_type == tables.arc.timing_type)
        .ok_or_else(|| anyhow!("{}: arc {} not in the cell model", cell.name, arc_label(tables)))
}

/// Label of an arc as the miss list names it.
pub fn arc_label(tables: &ArcTables) -> String {
    format!("{}->{}/{}", tables.arc.input, tables.arc.output, tables.arc.timing_type.liberty())
}

pub fn edge_word(rise: bool) -> &'static str {
    if rise {
        "rise"
    } else {
        "fall"
    }
}

// ---------------------------------------------------------------------------
// Grid of one arc edge
// ---------------------------------------------------------------------------

/// The sigma grid of one arc and output edge. The rise tables (cell_rise,
/// rise_transition) and the fall tables each carry their own index, so an edge's
/// grid grows only where that edge needs it.
struct EdgeState {
    /// Index into the cell's arcs.
    arc: usize,
    output_rise: bool,
    slews: Vec<f64>,
    loads: Vec<f64>,
    /// Figures on the first samples of every point run, which refinement judges.
    shared: BTreeMap<String, Figure>,
    /// Written figures of the grid points, on every sample each took.
    figures: BTreeMap<String, Figure>,
    verdicts: Vec<Verdict>,
    failure: Option<String>,
}

impl EdgeState {
    fn unwritten(&self) -> Vec<(f64, f64)> {
        self.slews.iter().flat_map(|&s| self.loads.iter().map(move |&l| (s, l))).filter(|p| !self.figures.contains_key(&grid_key(p.0, p.1))).collect()
    }

    fn corner_points(&self, i: usize, j: usize) -> [(f64, f64); 4] {
        [(self.slews[i], self.loads[j]), (self.slews[i + 1], self.loads[j]), (self.slews[i], self.loads[j + 1]), (self.slews[i + 1], self.loads[j + 1])]
    }

    fn shared_pair(&self, point: (f64, f64)) -> Result<[f64; 2]> {
        self.shared.get(&grid_key(point.0, point.1)).map(pair).ok_or_else(|| anyhow!("no shared figure at slew {} load {}", point.0, point.1))
    }

    fn shared_corners(&self, i: usize, j: usize) -> Result<[[f64; 2]; 4]> {
        let mut corners = [[0.0; 2]; 4];
        for (k, point) in self.corner_points(i, j).into_iter().enumerate() {
            corners[k] = self.shared_pair(point)?;
        }
        Ok(corners)
    }

    fn judged(&self, centre: (f64, f64)) -> bool {
        self.verdicts.iter().any(|v| grid_key(v.centre.0, v.centre.1) == grid_key(centre.0, centre.1))
    }

    /// Cells that ask for a centre and have none judged yet.
    fn centres(&self) -> Result<Vec<(usize, usize, (f64, f64))>> {
        let mut centres = Vec::new();
        for i in 0..self.slews.len() - 1 {
            for j in 0..self.loads.len() - 1 {
                let centre = (0.5 * (self.slews[i] + self.slews[i + 1]), 0.5 * (self.loads[j] + self.loads[j + 1]));
                if !self.judged(centre) && centre_needed(self.shared_corners(i, j)?) {
                    centres.push((i, j, centre));
                }
            }
        }
        Ok(centres)
    }

    /// Delay and transition tables in library time units.
    fn tables(&self, time_unit_ns: f64) -> Result<(Table, Table)> {
        let scale = 1e-3 / time_unit_ns;
        let make = |pick: &dyn Fn(&Figure) -> f64| -> Result<Table> {
            let mut values = Vec::new();
            for &slew in &self.slews {
                let mut row = Vec::new();
                for &load in &self.loads {
                    let figure = self.figures.get(&grid_key(slew, load)).ok_or_else(|| anyhow!("grid point not estimated"))?;
                    row.push(pick(figure) * scale);
                }
                values.push(row);
            }
            Ok(Table { index_1: self.slews.clone(), index_2: self.loads.clone(), values })
        };
        Ok((make(&|f| f.delay.sigma)?, make(&|f| f.transition.sigma)?))
    }

    fn summary(&self, label: &str, kit: (usize, usize), base: usize) -> Result<EdgeSummary> {
        let mut raised = BTreeMap::new();
        for figure in self.figures.values().filter(|f| f.samples() > base) {
            *raised.entry(figure.samples()).or_insert(0) += 1;
        }
        let missed: Vec<&Verdict> = self.verdicts.iter().filter(|v| v.axes.is_some()).collect();
        let count = |axes: Axes| missed.iter().filter(|v| v.axes == Some(axes)).count();
        let mut figure_samples: usize = self.figures.values().map(Figure::samples).sum();
        figure_samples += self.shared.iter().filter(|(key, _)| !self.figures.contains_key(*key)).map(|(_, f)| f.samples()).sum::<usize>();
        Ok(EdgeSummary {
            arc: label.to_string(),
            output_rise: self.output_rise,
            kit,
            grid: (self.slews.len(), self.loads.len()),
            points: self.figures.len(),
            raised,
            judged: self.verdicts.len(),
            missed: missed.len(),
            axes: [count(Axes::Slew), count(Axes::Load), count(Axes::Both)],
            unjudged: if self.failure.is_some() { 0 } else { self.centres()?.len() },
            figure_samples,
            failure: self.failure.clone(),
        })
    }
}

// ---------------------------------------------------------------------------
// Runs of the grids
// ---------------------------------------------------------------------------

impl Sampler<'_> {
    /// First samples of every point: the table count, or three a regressor where that is more.
    pub fn base_samples(&self) -> usize {
        self.settings.table_samples.max(super::estimate::SAMPLES_PER_REGRESSOR * self.mismatch.regressor_count())
    }

    /// Runs the first samples of the wanted points of each grid, every grid's
    /// points in the same decks, and keeps their shared figures. A grid whose
    /// figure fails is marked and left alone after.
    fn share(&self, states: &mut [EdgeState], wanted: &[Vec<(f64, f64)>]) -> Result<()> {
        let base = self.base_samples();
        let mut points = Vec::new();
        for (state, wanted) in states.iter().zip(wanted).filter(|(s, _)| s.failure.is_none()) {
            for &(slew, load) in wanted.iter().filter(|p| !state.shared.contains_key(&grid_key(p.0, p.1))) {
                points.extend(side_points(self.job, state.arc, state.output_rise, slew, load)?);
            }
        }
        self.run(&points, 0..base)?;
        for (state, wanted) in states.iter_mut().zip(wanted).filter(|(s, _)| s.failure.is_none()) {
            for &(slew, load) in wanted {
                let key = grid_key(slew, load);
                if state.shared.contains_key(&key) {
                    continue;
                }
                match self.figure(state.arc, state.output_rise, slew, load, 0..base) {
                    Ok(figure) => {
                        state.shared.insert(key, figure);
                    }
                    Err(error) => {
                        state.failure = Some(format!("{error:#}"));
                        break;
                    }
                }
            }
        }
        Ok(())
    }

    /// Runs each point to its count, the points of one count in the same decks.
    pub fn run_to(&self, wanted: &[Wanted]) -> Result<()> {
        let mut counts: Vec<usize> = wanted.iter().map(|w| w.samples).collect();
        counts.sort_unstable();
        counts.dedup();
        let mut from = 0;
        for count in counts {
            let mut points = Vec::new();
            for w in wanted.iter().filter(|w| w.samples >= count) {
                points.extend(side_points(self.job, w.arc, w.output_rise, w.point.0, w.point.1)?);
            }
            self.run(&points, from..count)?;
            from = count;
        }
        Ok(())
    }

    /// Raises every figure whose spread exceeds the bar: to its predicted count,
    /// then to `raised_samples` where it is still over. Points raised to the
    /// same count run in the same decks.
    pub fn raise(&self, figures: &mut [Result<Figure, String>]) -> Result<()> {
        let base = self.base_samples();
        let (bar, cap) = (self.settings.raise_spread_ps, self.settings.raised_samples);
        loop {
            let targets: Vec<Option<usize>> = figures.iter().map(|f| f.as_ref().ok().and_then(|f| f.raise_to(base, bar, cap))).collect();
            let mut wanted = Vec::new();
            for (figure, target) in figures.iter().zip(&targets) {
                if let (Ok(figure), Some(samples)) = (figure, *target) {
                    wanted.push(Wanted { arc: figure.arc, output_rise: figure.output_rise, point: (figure.slew, figure.load), samples });
                }
            }
            if wanted.is_empty() {
                return Ok(());
            }
            self.run_to(&wanted)?;
            for (slot, target) in figures.iter_mut().zip(targets) {
                if let (Ok(figure), Some(target)) = (&*slot, target) {
                    *slot = self.figure(figure.arc, figure.output_rise, figure.slew, figure.load, 0..target).map_err(|e| format!("{e:#}"));
                }
            }
        }
    }

    /// Writes every grid point that has no written figure yet: its shared
    /// figure, raised where its spread asks.
    fn write_grids(&self, states: &mut [EdgeState]) -> Result<()> {
        let wanted: Vec<Vec<(f64, f64)>> = states.iter().map(EdgeState::unwritten).collect();
        self.share(states, &wanted)?;
        let mut owners = Vec::new();
        let mut figures = Vec::new();
        for (a, (state, wanted)) in states.iter().zip(&wanted).enumerate().filter(|(_, (s, _))| s.failure.is_none()) {
            for &(slew, load) in wanted {
                owners.push(a);
                figures.push(Ok(state.shared[&grid_key(slew, load)].clone()));
            }
        }
        self.raise(&mut figures)?;
        for (a, figure) in owners.into_iter().zip(figures) {
            let state = &mut states[a];
            match figure {
                Ok(figure) => {
                    state.figures.insert(grid_key(figure.slew, figure.load), figure);
                }
                Err(reason) => {
                    state.failure.get_or_insert(reason);
                }
            }
        }
        Ok(())
    }

    /// One refinement round of every grid, judged on the shared samples: runs
    /// the centres the grids ask for, the two edge midpoints of each centre that
    /// misses, and adds the axes they call for. Returns whether any grid grew.
    fn refine(&self, states: &mut [EdgeState]) -> Result<bool> {
        let refine_ps = self.settings.refine_ps;

        // centres
        let mut centres = Vec::new();
        for state in states.iter_mut() {
            let found = if state.failure.is_none() { state.centres() } else { Ok(Vec::new()) };
            centres.push(found.unwrap_or_else(|error| {
                state.failure = Some(format!("{error:#}"));
                Vec::new()
            }));
        }
        let wanted: Vec<Vec<(f64, f64)>> = centres.iter().map(|c| c.iter().map(|c| c.2).collect()).collect();
        self.share(states, &wanted)?;

        // centres that miss, and their edge midpoints
        let mut judged: Vec<Vec<(Verdict, [f64; 2], [f64; 2])>> = Vec::new();
        for (state, centres) in states.iter_mut().zip(&centres) {
            let mut verdicts = Vec::new();
            if state.failure.is_none() {
                let attempt = (|| -> Result<()> {
                    for &(i, j, centre) in centres {
                        let miss = centre_miss(state.shared_pair(centre)?, state.shared_corners(i, j)?);
                        let corners = state.corner_points(i, j);
                        let verdict = Verdict {
                            arc: state.arc,
                            label: String::new(),
                            output_rise: state.output_rise,
                            centre,
                            corners,
                            corner_samples: [0; 4],
                            miss,
                            midpoints: None,
                            axes: None,
                        };
                        let bounds = ([state.slews[i], state.slews[i + 1]], [state.loads[j], state.loads[j + 1]]);
                        verdicts.push((verdict, bounds.0, bounds.1));
                    }
                    Ok(())
                })();
                if let Err(error) = attempt {
                    state.failure = Some(format!("{error:#}"));
                }
            }
            judged.push(verdicts);
        }
        let wanted: Vec<Vec<(f64, f64)>> = judged
            .iter()
            .map(|verdicts| {
                verdicts
                    .iter()
                    .filter(|(v, _, _)| over(v.miss, refine_ps))
                    .flat_map(|(_, slews, loads)| edge_midpoints(*slews, *loads).map(|e| e.point))
                    .collect()
            })
            .collect();
        self.share(states, &wanted)?;

        // axes, judged on the grid as it stood and added after
        let mut grew = false;
        for (state, verdicts) in states.iter_mut().zip(judged) {
            if state.failure.is_some() {
                continue;
            }
            let mut added = Vec::new();
            for (mut verdict, slews, loads) in verdicts {
                if over(verdict.miss, refine_ps) {
                    let mut found = Vec::new();
                    for edge in edge_midpoints(slews, loads) {
                        let ends = [state.shared_pair(edge.ends[0])?, state.shared_pair(edge.ends[1])?];
                        found.push((edge, edge_miss(state.shared_pair(edge.point)?, ends)));
                    }
                    let axes = axes_to_add(found[0].1, found[1].1, refine_ps);
                    verdict.midpoints = Some([found[0], found[1]]);
                    verdict.axes = Some(axes);
                    added.push((verdict.centre, axes));
                }
                state.verdicts.push(verdict);
            }
            for ((slew, load), axes) in added {
                if axes != Axes::Load {
                    insert_sorted(&mut state.slews, slew);
                }
                if axes != Axes::Slew {
                    insert_sorted(&mut state.loads, load);
                }
                grew = true;
            }
        }
        Ok(grew)
    }
}

// ---------------------------------------------------------------------------
// Sigma tables of one cell
// ---------------------------------------------------------------------------

/// Sigma tables of every arc of a characterised cell.
pub fn characterise(sampler: &Sampler) -> Result<CellSigma> {
    let job = sampler.job;
    let cell = job.cell;
    let mut states = Vec::new();
    let mut kits = Vec::new();
    for tables in &sampler.nominal.arcs {
        let arc = arc_index(cell, tables)?;
        let (slews, loads) = job.shipped_cell.grid(&tables.arc.output, &tables.arc.input)?;
        kits.push((slews.len(), loads.len()));
        for output_rise in [true, false] {
            states.push(EdgeState {
                arc,
                output_rise,
                slews: slews.clone(),
                loads: loads.clone(),
                shared: BTreeMap::new(),
                figures: BTreeMap::new(),
                verdicts: Vec::new(),
                failure: None,
            });
        }
    }

    // the kit grid, then one round of refinement
    sampler.write_grids(&mut states)?;
    for _ in 0..REFINE_ROUNDS {
        if !sampler.refine(&mut states)? {
            break;
        }
        sampler.write_grids(&mut states)?;
    }

    // rows, notes, summaries and tables, two edge grids an arc
    let base = sampler.base_samples();
    let mut rows = Vec::new();
    let mut notes = Vec::new();
    let mut summaries = Vec::new();
    let mut verdicts = Vec::new();
    let mut tables = Vec::new();
    for ((pair, nominal), kit) in states.chunks(2).zip(&sampler.nominal.arcs).zip(&kits) {
        let label = arc_label(nominal);
        for state in pair {
            let summary = state.summary(&label, *kit, base)?;
            if let Some(reason) = &state.failure {
                notes.push(format!("{} {label} {}: no sigma ({reason})", cell.name, edge_word(state.output_rise)));
                summaries.push(summary);
                continue;
            }
            for figure in state.figures.values() {
                for (what, estimate) in [("delay", &figure.delay), ("transition", &figure.transition)] {
                    rows.push(format!(
                        "{label}\t{}\t{what}\t{}\t{}\t{}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.4}\t{:.6}",
                        edge_word(figure.output_rise),
                        figure.slew,
                        figure.load,
                        estimate.samples,
                        estimate.sigma,
                        estimate.plain,
                        estimate.delta_spread,
                        estimate.bootstrap_spread,
                        estimate.plain_bootstrap_spread,
                        estimate.r_squared
                    ));
                }
            }
            for verdict in &state.verdicts {
                let mut verdict = verdict.clone();
                verdict.label = label.clone();
                for (k, corner) in verdict.corners.iter().enumerate() {
                    let written = state.figures.get(&grid_key(corner.0, corner.1)).ok_or_else(|| anyhow!("judged corner not written"))?;
                    verdict.corner_samples[k] = written.samples();
                }
                verdicts.push(verdict);
            }
            notes.push(summary.line(&cell.name));
            summaries.push(summary);
        }
        let built = (|| -> Result<SigmaTables> {
            for state in pair {
                if let Some(reason) = &state.failure {
                    bail!("{} edge: {reason}", edge_word(state.output_rise));
                }
            }
            let (cell_rise, rise_transition) = pair[0].tables(job.shipped.time_unit_ns)?;
            let (cell_fall, fall_transition) = pair[1].tables(job.shipped.time_unit_ns)?;
            Ok(SigmaTables { cell_rise, cell_fall, rise_transition, fall_transition })
        })();
        tables.push(built.map_err(|e| format!("{e:#}")));
    }
    let refinement = Refinement { samples: base, summaries, verdicts, point_samples: sampler.point_samples(), cpu_seconds: sampler.cpu_seconds() };
    Ok(CellSigma { tables, rows, notes, refinement })
}

impl EdgeSummary {
    /// Raised points as "count x points", lowest count first.
    pub fn raised_text(&self) -> String {
        if self.raised.is_empty() {
            return "none".to_string();
        }
        self.raised.iter().map(|(count, points)| format!("{points} at {count}")).collect::<Vec<_>>().join(", ")
    }

    pub fn line(&self, cell: &str) -> String {
        format!(
            "{cell} {} {}: sigma grid {}x{} (kit {}x{}), {} points, raised {}, {} centres judged, {} missed (axes added: slew {}, load {}, both {}), {} cells unjudged after {REFINE_ROUNDS} round, {} figure-samples",
            self.arc,
            edge_word(self.output_rise),
            self.grid.0,
            self.grid.1,
            self.kit.0,
            self.kit.1,
            self.points,
            self.raised_text(),
            self.judged,
            self.missed,
            self.axes[0],
            self.axes[1],
            self.axes[2],
            self.unjudged,
            self.figure_samples
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn centre_rule_just_past_its_bar() {
        let corners = [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0], [7.0, 9.0]];
        // mean of the corners: 4 and 5.25
        assert!(!centre_misses([4.3, 5.25], corners, 0.3 + 1e-9));
        assert!(centre_misses([4.3 + 1e-6, 5.25], corners, 0.3));
        assert!(centre_misses([4.0, 5.25 - 0.31], corners, 0.3));
        assert!(!centre_misses([4.0, 5.25 - 0.29], corners, 0.3));
    }

    #[test]
    fn centre_needed_past_its_sigma() {
        let mut corners = [[1.0; 2]; 4];
        assert!(!centre_needed(corners));
        corners[3][1] = CENTRE_SIGMA_PS + 1e-9;
        assert!(centre_needed(corners));
        corners[3][1] = CENTRE_SIGMA_PS;
        assert!(!centre_needed(corners));
    }

    #[test]
    fn grid_gains_a_point_once() {
        let mut index = vec![0.1, 0.5];
        insert_sorted(&mut index, 0.3);
        insert_sorted(&mut index, 0.3);
        assert_eq!(index, vec![0.1, 0.3, 0.5]);
    }

    fn estimate(samples: usize, terms: usize, spread: f64) -> Estimate {
        Estimate {
            sigma: 10.0,
            plain: 10.0,
            delta_spread: spread,
            bootstrap_spread: spread,
            plain_bootstrap_spread: spread,
            r_squared: 0.99,
            residual_sigma: 1.0,
            samples,
            kept: (0..terms).map(|k| format!("r{k}")).collect(),
            dropped: Vec::new(),
            coefficients: Vec::new(),
            redrawn: 0,
        }
    }

    fn figure(samples: usize, delay_spread: f64, transition_spread: f64) -> Figure {
        Figure {
            arc: 0,
            output_rise: true,
            slew: 0.1,
            load: 0.01,
            side: 0,
            delay: estimate(samples, 2, delay_spread),
            transition: estimate(samples, 2, transition_spread),
        }
    }

    #[test]
    fn predicted_count_either_side_of_the_bar() {
        // 47 residual degrees of freedom at 50 samples and two regressors
        assert_eq!(predicted_samples(&estimate(50, 2, 0.2499), 0.25, 200), 50);
        assert_eq!(predicted_samples(&estimate(50, 2, 0.25), 0.25, 200), 50);
        // 47 x 1.0008 = 47.04, so 3 + 48 = 51, rounded up to 60
        assert_eq!(predicted_samples(&estimate(50, 2, 0.2501), 0.25, 200), 60);
    }

    #[test]
    fn predicted_count_rounds_up_to_ten() {
        // 47 x 1.42 = 66.7: 3 + 67 = 70 stays; 47 x 1.43 = 67.2: 3 + 68 = 71 goes to 80
        assert_eq!(predicted_samples(&estimate(50, 2, 0.25 * 1.42f64.sqrt()), 0.25, 200), 70);
        assert_eq!(predicted_samples(&estimate(50, 2, 0.25 * 1.43f64.sqrt()), 0.25, 200), 80);
        // the latch's 22 regressors at 66 samples: 43 x 1.44 = 61.9, so 23 + 62 = 85, rounded to 90
        assert_eq!(predicted_samples(&estimate(66, 22, 0.3), 0.25, 200), 90);
    }

    #[test]
    fn predicted_count_above_the_cap() {
        // 47 x 5.76 = 270.7 samples wanted
        assert_eq!(predicted_samples(&estimate(50, 2, 0.6), 0.25, 200), 200);
        // just under and just over the cap: 47 x r^2 of 186 and 188 gives 189 (190) and 191 (200)
        assert_eq!(predicted_samples(&estimate(50, 2, 0.25 * (186.0f64 / 47.0).sqrt()), 0.25, 200), 190);
        assert_eq!(predicted_samples(&estimate(50, 2, 0.25 * (188.0f64 / 47.0).sqrt()), 0.25, 200), 200);
        assert_eq!(predicted_samples(&estimate(50, 2, f64::INFINITY), 0.25, 200), 200);
        assert_eq!(predicted_samples(&estimate(50, 2, 0.3), 0.0, 200), 200);
    }

    #[test]
    fn raising_takes_the_larger_figure_then_the_cap() {
        // either figure over the bar sets the count, the larger prediction wins
        assert_eq!(figure(50, 0.3, 0.2).raise_to(50, 0.25, 200), Some(80));
        assert_eq!(figure(50, 0.2, 0.3).raise_to(50, 0.25, 200), Some(80));
        assert_eq!(figure(50, 0.3, 0.26).raise_to(50, 0.25, 200), Some(80));
        assert_eq!(figure(50, 0.26, 0.3).raise_to(50, 0.25, 200), Some(80));
        assert_eq!(figure(50, 0.25, 0.25).raise_to(50, 0.25, 200), None);
        // still over at the predicted count: the cap
        assert_eq!(figure(80, 0.2501, 0.1).raise_to(50, 0.25, 200), Some(200));
        assert_eq!(figure(80, 0.2499, 0.1).raise_to(50, 0.25, 200), None);
        // at the cap nothing more
        assert_eq!(figure(200, 0.4, 0.4).raise_to(50, 0.25, 200), None);
        // a predicted count that is the cap is not raised again
        assert_eq!(figure(50, 0.6, 0.1).raise_to(50, 0.25, 200), Some(200));
    }

    /// Centre miss and the axes a surface adds over one grid cell, delay and
    /// transition both taken from `surface` with the transition scaled.
    fn judge(surface: &dyn Fn(f64, f64) -> f64, refine_ps: f64) -> ([f64; 2], Option<Axes>) {
        let (slews, loads) = ([0.2, 1.0], [0.01, 0.09]);
        let value = |p: (f64, f64)| [surface(p.0, p.1), 0.5 * surface(p.0, p.1)];
        let corners = [
            value((slews[0], loads[0])),
            value((slews[1], loads[0])),
            value((slews[0], loads[1])),
            value((slews[1], loads[1])),
        ];
        let centre = value((0.6, 0.05));
        let miss = centre_miss(centre, corners);
        if !over(miss, refine_ps) {
            return (miss, None);
        }
        let [slew_edge, load_edge] = edge_midpoints(slews, loads);
        let slew_miss = edge_miss(value(slew_edge.point), [value(slew_edge.ends[0]), value(slew_edge.ends[1])]);
        let load_miss = edge_miss(value(load_edge.point), [value(load_edge.ends[0]), value(load_edge.ends[1])]);
        (miss, Some(axes_to_add(slew_miss, load_miss, refine_ps)))
    }

    #[test]
    fn curvature_in_one_axis_adds_that_axis() {
        // bilinear terms make every corner differ; the square term bends one axis
        // by 0.4 ps at the centre, -k (ds / 2)^2 with ds 0.8 ns or dl 0.08 pF
        let slew_only = |s: f64, l: f64| 10.0 + 3.0 * s + 40.0 * l + 25.0 * s * l - 2.5 * s * s;
        let load_only = |s: f64, l: f64| 10.0 + 3.0 * s + 40.0 * l + 25.0 * s * l - 250.0 * l * l;
        let both = |s: f64, l: f64| slew_only(s, l) - 250.0 * l * l;
        let (miss, axes) = judge(&slew_only, 0.3);
        assert!((miss[0] - 0.4).abs() < 1e-9 && (miss[1] - 0.2).abs() < 1e-9, "{miss:?}");
        assert_eq!(axes, Some(Axes::Slew));
        assert_eq!(judge(&load_only, 0.3).1, Some(Axes::Load));
        let (miss, axes) = judge(&both, 0.3);
        assert!((miss[0] - 0.8).abs() < 1e-9, "{miss:?}");
        assert_eq!(axes, Some(Axes::Both));
        // a flat bilinear surface leaves the centre judged and the grid alone
        let (miss, axes) = judge(&|s, l| 10.0 + 3.0 * s + 40.0 * l + 25.0 * s * l, 0.3);
        assert!(miss[0].abs() < 1e-9 && axes.is_none());
    }

    #[test]
    fn centre_miss_without_a_midpoint_miss_adds_both() {
        let corners = [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0], [7.0, 9.0]];
        // mean 4 and 5.25; the centre misses by 0.35 in delay
        assert!(centre_misses([4.35, 5.25], corners, 0.3));
        assert_eq!(axes_to_add([0.14, -0.1], [0.12, 0.05], 0.3), Axes::Both);
        assert_eq!(axes_to_add([0.0, 0.0], [0.0, 0.0], 0.3), Axes::Both);
    }

    #[test]
    fn midpoint_either_side_of_half_the_bar() {
        assert_eq!(axes_to_add([0.151, 0.0], [0.149, 0.0], 0.3), Axes::Slew);
        assert_eq!(axes_to_add([0.149, 0.0], [0.151, 0.0], 0.3), Axes::Load);
        assert_eq!(axes_to_add([0.0, -0.151], [0.0, -0.149], 0.3), Axes::Slew);
        assert_eq!(axes_to_add([0.0, -0.149], [0.0, -0.151], 0.3), Axes::Load);
        assert_eq!(axes_to_add([0.151, 0.0], [0.0, 0.151], 0.3), Axes::Both);
    }

    #[test]
    fn midpoints_lie_on_the_far_edges() {
        let [slew_edge, load_edge] = edge_midpoints([0.25, 1.0], [0.0625, 0.125]);
        assert_eq!(slew_edge.point, (0.625, 0.125));
        assert_eq!(slew_edge.ends, [(0.25, 0.125), (1.0, 0.125)]);
        assert_eq!(load_edge.point, (1.0, 0.09375));
        assert_eq!(load_edge.ends, [(1.0, 0.0625), (1.0, 0.125)]);
        assert_eq!(edge_miss([2.5, 1.0], [[1.0, 0.5], [3.0, 2.5]]), [0.5, -0.5]);
    }
}
