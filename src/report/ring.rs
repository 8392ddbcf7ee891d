// ---------------------------------------------------------------------------
// report/ring.rs : the ring against the written library
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context, Result};

use crate::aocv::ring::{Condition, Runs, Summary};
use crate::kit::shipped::{Shipped, ShippedTable};
use crate::char::table_value;

/// One stage edge of the nominal ring against the tables at its own slew and load.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    /// Input transition in library units: the previous stage's output 20-80% time over the slew derate.
    pub slew: f64,
    /// The next stage's written input capacitance for this edge, library units.
    pub load: f64,
    /// Delay and output transition in the ring and from the tables, ps.
    pub ring_delay: f64,
    pub table_delay: f64,
    pub ring_transition: f64,
    pub table_transition: f64,
}

/// The mean stage delay T/(2N) of the nominal ring against the tables.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StageDelay {
    pub period: f64,
    pub stages: usize,
    /// T/(2N), ps.
    pub ring: f64,
    /// (cell_rise + cell_fall) / 2 at each edge's slew and load, ps.
    pub table: f64,
    pub rise: Edge,
    pub fall: Edge,
}

impl StageDelay {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.table - self.ring) / self.ring
    }
}

/// The single inverting arc of a written cell: its input and output pins and timing group.
fn inverting_arc<'a>(library: &'a Shipped, cell: &str) -> Result<(&'a str, &'a crate::kit::shipped::ShippedTiming)> {
    let found = library.cell(cell)?;
    let arcs: Vec<_> = found
        .timings
        .iter()
        .filter(|t| t.timing_type == "combinational" && t.timing_sense.as_deref() == Some("negative_unate"))
        .collect();
    let [timing] = arcs.as_slice() else {
        bail!("{cell} has {} inverting combinational arcs in the written library, one expected", arcs.len());
    };
    Ok((timing.related_pin.as_str(), timing))
}

fn table<'a>(timing: &'a crate::kit::shipped::ShippedTiming, cell: &str, kind: &str) -> Result<&'a ShippedTable> {
    timing.tables.get(kind).ok_or_else(|| anyhow!("{cell} {} -> {} has no {kind} in the written library", timing.related_pin, timing.pin))
}

/// Input capacitance of a pin for one edge, as a timer takes it: rise or
/// fall capacitance, else the pin's capacitance.
fn pin_load(library: &Shipped, cell: &str, pin: &str, rise: bool) -> Result<f64> {
    let found = library.cell(cell)?.pins.iter().find(|p| p.name == pin).ok_or_else(|| anyhow!("{cell} has no pin {pin} in the written library"))?;
    let edge = if rise { found.rise_capacitance } else { found.fall_capacitance };
    edge.or(found.capacitance).ok_or_else(|| anyhow!("{cell} pin {pin} has no capacitance in the written library"))
}

/// The nominal ring's stage delay against the written tables, each edge at
/// the ring's own input transition and one stage's input load.
pub fn stage_delay(library: &Shipped, runs: &Runs) -> Result<StageDelay> {
    let cell = &runs.cell;
    let (input, timing) = inverting_arc(library, cell)?;
    let ps = library.time_unit_ns * 1e3;
    let to_units = |seconds: f64| seconds * 1e9 / library.time_unit_ns;
    let derate = library.thresholds.slew_derate;
    ensure!(derate > 0.0, "the written library's slew derate is {derate}");
    let nominal = &runs.nominal;

    // a rising output follows a falling input, the previous stage's falling output
    let edge = |rise: bool| -> Result<Edge> {
        let (slew, delay, transition, ring_delay, ring_transition) = if rise {
            (nominal.fall_transition, "cell_rise", "rise_transition", nominal.rise_delay, nominal.rise_transition)
        } else {
            (nominal.rise_transition, "cell_fall", "fall_transition", nominal.fall_delay, nominal.fall_transition)
        };
        let slew = to_units(slew / derate);
        let load = pin_load(library, cell, input, rise)?;
        Ok(Edge {
            slew,
            load,
            ring_delay: ring_delay * 1e12,
            table_delay: table_value(table(timing, cell, delay)?, slew, Some(load)).with_context(|| format!("{cell} {delay}"))? * ps,
            ring_transition: ring_transition / derate * 1e12,
            table_transition: table_value(table(timing, cell, transition)?, slew, Some(load)).with_context(|| format!("{cell} {transition}"))? * ps,
        })
    };
    let (rise, fall) = (edge(true)?, edge(false)?);
    Ok(StageDelay {
        period: nominal.period * 1e12,
        stages: runs.stages,
        ring: nominal.period * 1e12 / (2 * runs.stages) as f64,
        table: 0.5 * (rise.table_delay + fall.table_delay),
        rise,
        fall,
    })
}

/// 3σ/mean of the period under local variation against the written late
/// derate at depth 2N, less 1.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DerateRatio {
    pub depth: usize,
    pub late: f64,
    pub ring: Summary,
}

impl DerateRatio {
    pub fn difference(&self) -> f64 {
        self.late - 1.0 - self.ring.ratio.1
    }

    pub fn inside(&self) -> bool {
        (self.ring.ratio.0..=self.ring.ratio.2).contains(&(self.late - 1.0))
    }
}

pub fn derate_ratio(library_text: &str, runs: &Runs, summaries: &[Summary]) -> Result<DerateRatio> {
    let depth = 2 * runs.stages;
    let derates = crate::liberty::read_derates(library_text)?;
    let cell = derates.get(&runs.cell).ok_or_else(|| anyhow!("{} has no depth derates in the written library", runs.cell))?;
    let at = cell.depths.iter().position(|&d| d == depth as f64).ok_or_else(|| anyhow!("the written derates of {} have no depth {depth}", runs.cell))?;
    if !(cell.distances.is_empty() || cell.distances[0] == 0.0) {
        bail!("the written derates of {} start at distance {}, not at the ring's 0", runs.cell, cell.distances[0]);
    }
    let late = *cell.late.get(at).and_then(|row| row.first()).ok_or_else(|| anyhow!("the written derates of {} have no late factor at depth {depth}", runs.cell))?;
    let ring = *summaries.iter().find(|s| s.condition == Condition::Local).ok_or_else(|| anyhow!("no ring figures under local variation"))?;
    Ok(DerateRatio { depth, late, ring })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::aocv::ring::Measure;
    use crate::kit::shipped::parse;

    const SMALL: &str = include_str!("../../tests/cases/liberty_small.lib");

    /// The small library's header with one inverter whose cell_rise and
    /// rise_transition corners all differ. Its slew derate is 0.75.
    fn library(extra: &str) -> String {
        let header = &SMALL[..SMALL.find("\n    cell (").unwrap()];
        format!(
            r#"{header}
    lu_table_template (t2) {{
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.03, 0.05");
        index_2 ("0.001, 0.011");
    }}
    cell (nokit_inv) {{
        area : 1;
        pin (A) {{
            direction : input;
            capacitance : 0.005;
            rise_capacitance : 0.006;
            fall_capacitance : 0.004;
        }}
        pin (Y) {{
            direction : output;
            function : "!A";
            timing () {{
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise (t2) {{ values ("0.020, 0.060", "0.024, 0.070", "0.030, 0.082"); }}
                rise_transition (t2) {{ values ("0.010, 0.050", "0.012, 0.054", "0.016, 0.060"); }}
                {extra}
            }}
        }}
    }}
}}
"#
        )
    }

    const FALL: &str = r#"cell_fall (t2) { values ("0.010, 0.040", "0.014, 0.046", "0.020, 0.056"); }
        fall_transition (t2) { values ("0.008, 0.030", "0.010, 0.034", "0.014, 0.040"); }"#;

    fn runs() -> Runs {
        // 20-80% times of 15 ps (falling) and 30 ps (rising), which the slew
        // derate of 0.75 makes 0.02 and 0.04 ns, both off the grid
        let nominal = Measure { period: 7.0 * 90e-12, rise_delay: 50e-12, fall_delay: 40e-12, rise_transition: 30e-12, fall_transition: 15e-12 };
        Runs { cell: "nokit_inv".into(), stages: 7, nominal, periods: Vec::new() }
    }

    #[test]
    fn stage_delay_against_a_hand_calculation() {
        let written = parse(&library(FALL)).unwrap();
        let found = stage_delay(&written, &runs()).unwrap();
        // rising output: slew 0.02, halfway from 0.01 to 0.03; load 0.006, a half of 0.001 to 0.011
        // cell_rise = 0.25 (0.020 + 0.060 + 0.024 + 0.070) = 0.0435 ns
        assert!((found.rise.slew - 0.02).abs() < 1e-12 && (found.rise.load - 0.006).abs() < 1e-15);
        assert!((found.rise.table_delay - 43.5).abs() < 1e-9, "{}", found.rise.table_delay);
        // falling output: slew 0.04 in the last interval, load 0.004 (three tenths)
        // cell_fall = 0.5 (0.7 0.014 + 0.3 0.046) + 0.5 (0.7 0.020 + 0.3 0.056) = 0.0272 ns
        assert!((found.fall.slew - 0.04).abs() < 1e-12 && (found.fall.load - 0.004).abs() < 1e-15);
        assert!((found.fall.table_delay - 27.2).abs() < 1e-9, "{}", found.fall.table_delay);
        // fall_transition = 0.5 (0.7 0.010 + 0.3 0.034) + 0.5 (0.7 0.014 + 0.3 0.040) = 0.0195 ns
        assert!((found.fall.table_transition - 19.5).abs() < 1e-9);
        // the ring's own output transitions go through the same derate: 30 ps / 0.75 rising
        assert!((found.rise.ring_transition - 40.0).abs() < 1e-9 && (found.fall.ring_transition - 20.0).abs() < 1e-9);
        // T/(2N) = 630 / 14 = 45 ps against (43.5 + 27.2) / 2 = 35.35 ps
        assert!((found.ring - 45.0).abs() < 1e-9 && (found.table - 35.35).abs() < 1e-9);
        assert!((found.error_pct() - 100.0 * (35.35 - 45.0) / 45.0).abs() < 1e-9);
    }

    #[test]
    fn missing_table_or_load_fails() {
        let no_fall = parse(&library("")).unwrap();
        let error = format!("{:#}", stage_delay(&no_fall, &runs()).unwrap_err());
        assert!(error.contains("no cell_fall"), "{error}");
        // without rise_capacitance the rising edge takes the pin's capacitance
        let plain = parse(&library(FALL).replace("rise_capacitance : 0.006;", "")).unwrap();
        assert!((stage_delay(&plain, &runs()).unwrap().rise.load - 0.005).abs() < 1e-15);
        let none = parse(&library(FALL).replace("capacitance : 0.005;", "").replace("rise_capacitance : 0.006;", "")).unwrap();
        assert!(format!("{:#}", stage_delay(&none, &runs()).unwrap_err()).contains("no capacitance"));
        let mut other = runs();
        other.cell = "nokit_other".into();
        assert!(stage_delay(&parse(&library(FALL)).unwrap(), &other).is_err());
    }

    #[test]
    fn missing_derates_fail() {
        let summary = crate::aocv::ring::summary(Condition::Local, &[628.0, 630.0, 632.0]).unwrap();
        let error = derate_ratio(&library(FALL), &runs(), &[summary]).unwrap_err().to_string();
        assert!(error.contains("no depth derates"), "{error}");
    }
}
