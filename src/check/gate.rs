// ---------------------------------------------------------------------------
// gate.rs : verdicts, error budget, report and misses
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use super::library::What;

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// A reference figure with its table value, all in ps.
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub reference: f64,
    pub spread: f64,
    pub plain: f64,
    pub interval: (f64, f64),
    pub r_squared: f64,
    pub table: f64,
}

impl Measured {
    pub fn error(&self) -> f64 {
        (self.table - self.reference).abs()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub cell: String,
    pub arc: String,
    pub rise: bool,
    pub what: What,
    pub slew: f64,
    pub load: f64,
    pub result: Result<Measured, String>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Pass,
    Miss(String),
}

/// Within `error_ps` of the table, and the regression sigma inside the plain
/// sigma's interval.
pub fn judge(measured: &Measured, error_ps: f64) -> Verdict {
    let error = measured.error();
    if !(error <= error_ps) {
        return Verdict::Miss(format!("error {error:.3} ps over {error_ps} ps"));
    }
    let (low, high) = measured.interval;
    if !(measured.reference >= low && measured.reference <= high) {
        return Verdict::Miss(format!(
            "regression sigma {:.3} ps outside the plain sigma's interval {low:.3} to {high:.3} ps",
            measured.reference
        ));
    }
    Verdict::Pass
}

impl Figure {
    pub fn verdict(&self, error_ps: f64) -> Verdict {
        match &self.result {
            Ok(measured) => judge(measured, error_ps),
            Err(reason) => Verdict::Miss(format!("no figure: {reason}")),
        }
    }

    pub fn edge(&self) -> &'static str {
        if self.rise {
            "rise"
        } else {
            "fall"
        }
    }

    pub fn line(&self, error_ps: f64) -> String {
        let head = format!("{} {} {} {} slew {:.6} load {:.6}", self.cell, self.arc, self.edge(), self.what.word(), self.slew, self.load);
        let verdict = match self.verdict(error_ps) {
            Verdict::Pass => "pass".to_string(),
            Verdict::Miss(reason) => format!("MISS ({reason})"),
        };
        match &self.result {
            Ok(m) => format!(
                "{head}: reference {:.3} +- {:.3} ps, plain {:.3} ps ({:.3} to {:.3}), table {:.3} ps, error {:.3} ps, {verdict}",
                m.reference, m.spread, m.plain, m.interval.0, m.interval.1, m.table, m.error()
            ),
            Err(_) => format!("{head}: {verdict}"),
        }
    }
}

/// The figure of largest error among those measured; the first of equals.
pub fn worst(figures: &[Figure]) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (k, figure) in figures.iter().enumerate() {
        if let Ok(measured) = &figure.result {
            let error = measured.error();
            if best.is_none_or(|(_, e)| error > e) {
                best = Some((k, error));
            }
        }
    }
    best.map(|(k, _)| k)
}

// ---------------------------------------------------------------------------
// Error budget
// ---------------------------------------------------------------------------

/// Parts of the error at one figure, in ps.
#[derive(Clone, Debug, PartialEq)]
pub struct Budget {
    pub table_spread: f64,
    pub reference_spread: f64,
    pub device_part: f64,
    pub interpolation: f64,
    pub step: f64,
}

/// Error of bilinear interpolation at a third of a cell, against `refine_ps` at its centre.
pub fn interpolation_bound(refine_ps: f64) -> f64 {
    (2.0 / 9.0) / (1.0 / 4.0) * refine_ps
}

impl Budget {
    pub fn bounds(&self) -> f64 {
        self.device_part + self.interpolation + self.step
    }

    pub fn combined_spread(&self) -> f64 {
        self.table_spread.hypot(self.reference_spread)
    }

    pub fn rows(&self, error_ps: f64) -> Vec<(String, String)> {
        let margin = error_ps - self.bounds();
        vec![
            ("table sigma spread".into(), format!("{:.3} ps", self.table_spread)),
            ("reference sigma spread".into(), format!("{:.3} ps", self.reference_spread)),
            ("device sigma of the reference".into(), format!("{:.3} ps", self.device_part)),
            ("interpolation at a third of a refined cell".into(), format!("{:.3} ps", self.interpolation)),
            ("Monte Carlo step".into(), format!("{:.3} ps", self.step)),
            (
                "margin left".into(),
                format!("{error_ps} - {:.3} = {margin:.3} ps, {:.1} times the combined {:.3} ps spread", self.bounds(), margin / self.combined_spread(), self.combined_spread()),
            ),
        ]
    }
}

// ---------------------------------------------------------------------------
// Misses and report
// ---------------------------------------------------------------------------

/// Arcs that miss, by `CELL RELATED->PIN/TIMING_TYPE`, with the worst error of
/// their measured figures and the first reason a figure has none. `planned`
/// holds arcs left out before any deck ran: cell, arc and reason.
pub fn misses(figures: &[Figure], planned: &[(String, String, String)], error_ps: f64) -> BTreeMap<String, String> {
    let mut missing = BTreeSet::new();
    let mut reasons: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut errors: BTreeMap<String, f64> = BTreeMap::new();
    for (cell, arc, reason) in planned {
        missing.insert(format!("{cell} {arc}"));
        reasons.entry(format!("{cell} {arc}")).or_default().push(reason.clone());
    }
    for figure in figures {
        let name = format!("{} {}", figure.cell, figure.arc);
        if let Verdict::Miss(reason) = figure.verdict(error_ps) {
            missing.insert(name.clone());
            if figure.result.is_err() {
                reasons.entry(name.clone()).or_default().push(reason);
            }
        }
        if let Ok(measured) = &figure.result {
            let worst = errors.entry(name).or_insert(measured.error());
            *worst = worst.max(measured.error());
        }
    }
    missing
        .into_iter()
        .map(|name| {
            let mut parts = Vec::new();
            if let Some(error) = errors.get(&name) {
                parts.push(format!("worst error {error:.3} ps"));
            }
            if let Some(reason) = reasons.get(&name).and_then(|r| r.first()) {
                parts.push(reason.replace(['\n', '\t'], " "));
            }
            (name, parts.join(", "))
        })
        .collect()
}

/// Run details for the report's opening table.
pub struct Run {
    pub cells: Vec<String>,
    pub samples: usize,
    pub seed: u64,
    pub draws: String,
    pub library_dir: String,
    pub error_ps: f64,
    pub figures: usize,
    pub tail: f64,
    pub resamples: usize,
    pub cpu_seconds: Vec<(String, f64)>,
}

pub fn report(run: &Run, figures: &[Figure], budget: Option<(&Figure, &Result<Budget, String>)>, misses: &BTreeMap<String, String>) -> String {
    let mut text = String::from("# Sigma check at unseen points\n\n");
    text += "## 1. Run\n\n";
    text += "The reference decks ran with local mismatch from the kit's mismatch section, and their sigma \
             came from the check's own regression on the printed device draws. The run is given below.\n\n";
    text += "| item | value |\n|---|---|\n";
    let _ = writeln!(text, "| cells | {} |", run.cells.join(", "));
    let _ = writeln!(text, "| samples a cell | {} |", run.samples);
    let _ = writeln!(text, "| check seed | {} |", run.seed);
    let _ = writeln!(text, "| device draws | {} |", run.draws);
    let _ = writeln!(text, "| libraries | {} |", run.library_dir);
    let _ = writeln!(text, "| limit, every sigma | {} ps |", run.error_ps);
    let _ = writeln!(text, "| checked figures | {} |", run.figures);
    let _ = writeln!(text, "| plain sigma interval | {:.2e} in each tail, {} bootstrap resamples |", run.tail, run.resamples);
    for (cell, cpu) in &run.cpu_seconds {
        let _ = writeln!(text, "| ngspice cpu-seconds, {cell} | {cpu:.1} |");
    }

    text += "\n## 2. Figures\n\nEvery checked figure is listed below, in ps, with slew in ns and load in pF.\n\n";
    text += "| cell | arc | edge | figure | slew | load | reference | spread | plain | plain interval | table | error | verdict |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for figure in figures {
        let verdict = match figure.verdict(run.error_ps) {
            Verdict::Pass => "pass".to_string(),
            Verdict::Miss(reason) => format!("miss: {}", reason.replace('|', "/").replace('\n', " ")),
        };
        let cells = match &figure.result {
            Ok(m) => format!(
                "{:.3} | {:.3} | {:.3} | {:.3} to {:.3} | {:.3} | {:.3}",
                m.reference, m.spread, m.plain, m.interval.0, m.interval.1, m.table, m.error()
            ),
            Err(_) => "| | | | | ".to_string(),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.6} | {:.6} | {cells} | {verdict} |",
            figure.cell.trim_start_matches("sky130_fd_sc_hd__"),
            figure.arc,
            figure.edge(),
            figure.what.word(),
            figure.slew,
            figure.load
        );
    }

    text += "\n## 3. Error budget at the worst figure\n\n";
    match budget {
        Some((figure, Ok(budget))) => {
            let error = figure.result.as_ref().map(Measured::error).unwrap_or(f64::NAN);
            let _ = writeln!(
                text,
                "The worst error, {error:.3} ps, is at {} {} {} {} (slew {:.6} ns, load {:.6} pF). Its parts are given below.\n",
                figure.cell, figure.arc, figure.edge(), figure.what.word(), figure.slew, figure.load
            );
            text += "| part of the error | bound or spread |\n|---|---|\n";
            for (part, value) in budget.rows(run.error_ps) {
                let _ = writeln!(text, "| {part} | {value} |");
            }
        }
        Some((_, Err(reason))) => {
            let _ = writeln!(text, "The budget could not be read: {reason}");
        }
        None => text += "No figure was measured.\n",
    }

    text += "\n## 4. Misses\n\n";
    if misses.is_empty() {
        text += "Every checked arc holds.\n";
    } else {
        text += "The arcs below miss and are left on the miss list.\n\n| arc | worst error or reason |\n|---|---|\n";
        for (name, reason) in misses {
            let _ = writeln!(text, "| {name} | {} |", reason.replace('|', "/"));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measured(reference: f64, table: f64) -> Measured {
        Measured { reference, spread: 0.3, plain: reference, interval: (reference - 2.0, reference + 2.0), r_squared: 0.99, table }
    }

    fn figure(reference: f64, table: f64) -> Figure {
        Figure {
            cell: "nokit_inv".into(),
            arc: "A->Y/combinational".into(),
            rise: true,
            what: What::Delay,
            slew: 0.1,
            load: 0.01,
            result: Ok(measured(reference, table)),
        }
    }

    #[test]
    fn gate_just_past_its_limit_both_orders() {
        let hair = 1e-9;
        for (reference, table) in [(11.5, 10.0), (10.0, 11.5)] {
            assert_eq!(judge(&measured(reference, table), 1.5), Verdict::Pass);
        }
        for (reference, table) in [(11.5 + hair, 10.0), (10.0, 11.5 + hair), (10.0 - hair, 11.5), (11.5, 10.0 - hair)] {
            assert!(matches!(judge(&measured(reference, table), 1.5), Verdict::Miss(_)), "{reference} {table}");
        }
        assert!(matches!(judge(&measured(f64::NAN, 10.0), 1.5), Verdict::Miss(_)));
    }

    #[test]
    fn regression_sigma_outside_the_interval_misses() {
        let mut m = measured(10.0, 10.0);
        m.interval = (10.0, 12.0);
        assert_eq!(judge(&m, 1.5), Verdict::Pass);
        m.interval = (10.0 + 1e-9, 12.0);
        assert!(matches!(judge(&m, 1.5), Verdict::Miss(_)));
        m.interval = (8.0, 10.0 - 1e-9);
        assert!(matches!(judge(&m, 1.5), Verdict::Miss(_)));
    }

    #[test]
    fn worst_figure_either_order() {
        let small = figure(10.0, 10.4);
        let large = figure(10.0, 9.1);
        assert_eq!(worst(&[small.clone(), large.clone()]), Some(1));
        assert_eq!(worst(&[large.clone(), small.clone()]), Some(0));
        let mut failed = large.clone();
        failed.result = Err("deck fault".into());
        assert_eq!(worst(&[failed.clone(), small]), Some(1));
        assert_eq!(worst(&[failed]), None);
    }

    #[test]
    fn misses_name_arcs_with_their_worst_error() {
        let mut other = figure(10.0, 12.0);
        other.arc = "B->Y/combinational".into();
        let figures = [figure(10.0, 10.2), figure(10.0, 11.6), figure(10.0, 11.8), other];
        let found = misses(&figures, &[], 1.5);
        assert_eq!(found.len(), 2);
        assert_eq!(found["nokit_inv A->Y/combinational"], "worst error 1.800 ps");
        assert_eq!(found["nokit_inv B->Y/combinational"], "worst error 2.000 ps");
        // a figure that failed, and an arc never simulated
        let mut failed = figure(10.0, 10.0);
        failed.result = Err("sample 3: deck fault".into());
        let planned = [("nokit_inv".to_string(), "C->Y/combinational".to_string(), "no ocv_sigma_cell_rise".to_string())];
        let found = misses(&[figure(10.0, 10.2), failed], &planned, 1.5);
        assert!(found["nokit_inv A->Y/combinational"].contains("deck fault"));
        assert_eq!(found["nokit_inv C->Y/combinational"], "no ocv_sigma_cell_rise");
        assert!(misses(&[figure(10.0, 10.2)], &[], 1.5).is_empty());
    }

    #[test]
    fn budget_parts() {
        assert!((interpolation_bound(0.3) - 0.8 * 0.3 / 0.9 * 1.0).abs() < 1e-12);
        let budget = Budget { table_spread: 0.28, reference_spread: 0.28, device_part: 0.10, interpolation: 0.27, step: 0.11 };
        assert!((budget.bounds() - 0.48).abs() < 1e-12);
        assert!((budget.combined_spread() - 0.28 * 2f64.sqrt()).abs() < 1e-12);
        assert!(budget.rows(1.5).last().unwrap().1.contains("1.020 ps"));
    }
}
