// ---------------------------------------------------------------------------
// check/between.rs : latch constraint tables between their grid points
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::char::constraint::Between;
use crate::spec::Bars;

/// Every timing group with a point that misses or has no figure, keyed
/// CELL/RELATED->PIN/TIMING_TYPE, with its measured errors.
pub fn misses(points: &[Between], bars: &Bars) -> BTreeMap<String, String> {
    let mut grouped: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for point in points.iter().filter(|p| !p.passes(bars)) {
        grouped.entry(format!("{}/{}", point.cell, point.group)).or_default().push(point.describe(bars));
    }
    grouped.into_iter().map(|(key, reasons)| (key, format!("between grid points, {}", reasons.join("; ")))).collect()
}

/// The run's figures for the report.
pub struct Run {
    pub label: String,
    pub cpu_seconds: f64,
}

pub fn report(run: &Run, points: &[Between], bars: &Bars, misses: &BTreeMap<String, String>) -> String {
    let mut text = String::from("# Latch constraints between grid points\n\n");
    text += "## 1. Run\n\n";
    text += "Each written constraint table of the latch was searched a third of the way into the first \
             and the last interval of the kit's grid on both axes (inside), at those values on each of \
             the table's four outer grid lines (outer line), and at the points of the check's point \
             list (listed), with the search and pass rules of its own table points. Its bilinear value \
             there was held to the larger of the bars below. The run is given below.\n\n";
    text += "| item | value |\n|---|---|\n";
    let _ = writeln!(text, "| run | {} |", run.label);
    let _ = writeln!(text, "| bar | {}% of the direct figure or {} ps, whichever is larger |", bars.pct, bars.ps);
    let _ = writeln!(text, "| points | {} |", points.len());
    let _ = writeln!(text, "| ngspice cpu-seconds | {:.1} |", run.cpu_seconds);

    text += "\n## 2. Points\n\nEvery point is listed below, in ps, with the transitions in ns. A pulse width is the \
             wider of its two output edges.\n\n";
    text += "| cell | timing group | table | place | related | constrained | written | direct | last bracket | error | bar | verdict |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for point in points {
        let constrained = point.constrained_slew.map_or("–".to_string(), |c| format!("{c:.4}"));
        let figures = match (&point.direct, point.error(), point.bound(bars)) {
            (Ok(direct), Some(error), Some(bound)) => {
                format!("{:.2} | {:.2} | {:.2} | {:.2}", direct.value * 1e12, direct.resolution * 1e12, error * 1e12, bound * 1e12)
            }
            _ => "| | | ".to_string(),
        };
        let verdict = match &point.direct {
            Err(reason) => format!("no figure: {}", reason.replace('|', "/")),
            Ok(_) if point.passes(bars) => "pass".to_string(),
            Ok(_) => "miss".to_string(),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.4} | {constrained} | {:.2} | {figures} | {verdict} |",
            point.cell.trim_start_matches("sky130_fd_sc_hd__"),
            point.group,
            point.table,
            point.place.word(),
            point.related_slew,
            point.written * 1e12
        );
    }

    text += "\n## 3. Timing groups left out\n\n";
    if misses.is_empty() {
        text += "Every timing group met the bar at every point, so none was left out.\n";
    } else {
        text += "The timing groups below missed the bar and were taken out of the written library.\n\n";
        text += "| timing group | points that missed |\n|---|---|\n";
        for (key, reason) in misses {
            let _ = writeln!(text, "| {} | {} |", key.trim_start_matches("sky130_fd_sc_hd__"), reason.replace('|', "/"));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::constraint::{Found, Place};

    fn bars() -> Bars {
        Bars { pct: 5.0, ps: 2.0, margin: 0.8 }
    }

    fn point(group: &str, written_ps: f64, direct_ps: Result<f64, String>) -> Between {
        Between {
            cell: "nokit_latch".to_string(),
            group: group.to_string(),
            table: "fall_constraint".to_string(),
            related_slew: 0.1733,
            constrained_slew: Some(0.1733),
            place: Place::Outer,
            written: written_ps * 1e-12,
            direct: direct_ps.map(|v| Found { value: v * 1e-12, resolution: 0.05e-12 }),
        }
    }

    #[test]
    fn bar_is_the_larger_of_share_and_floor() {
        // 5% of 100 ps is 5 ps; of 20 ps, the 2 ps floor
        assert!(point("g", 104.9, Ok(100.0)).passes(&bars()));
        assert!(!point("g", 105.1, Ok(100.0)).passes(&bars()));
        assert!(point("g", 94.9 + 0.2, Ok(100.0)).passes(&bars()));
        assert!(!point("g", 94.9, Ok(100.0)).passes(&bars()));
        assert!(point("g", 21.9, Ok(20.0)).passes(&bars()));
        assert!(!point("g", 22.1, Ok(20.0)).passes(&bars()));
        // a negative hold takes its share of the size, either way
        assert!(point("g", -145.0, Ok(-140.0)).passes(&bars()));
        assert!(!point("g", -147.1, Ok(-140.0)).passes(&bars()));
        assert!(!point("g", -132.9, Ok(-140.0)).passes(&bars()));
    }

    #[test]
    fn unmeasured_point_misses() {
        let missing = point("g", 10.0, Err("the low end at -1.2 ns passes".to_string()));
        assert!(!missing.passes(&bars()));
        assert!(missing.describe(&bars()).contains("no figure"));
    }

    #[test]
    fn misses_group_by_timing_group() {
        let points = vec![
            point("SLEEP_B->D/hold_falling", -144.7, Ok(-135.1)),
            point("SLEEP_B->D/hold_falling", -10.0, Ok(-10.5)),
            point("SLEEP_B->D/setup_falling", 50.0, Ok(50.5)),
            point("SLEEP_B->SLEEP_B/min_pulse_width", 1.0, Err("deck failed".to_string())),
        ];
        let found = misses(&points, &bars());
        assert_eq!(found.len(), 2);
        let hold = &found["nokit_latch/SLEEP_B->D/hold_falling"];
        assert!(hold.contains("error 9.6 ps against 6.8 ps"), "{hold}");
        assert!(found.contains_key("nokit_latch/SLEEP_B->SLEEP_B/min_pulse_width"));
        let text = report(&Run { label: "test".to_string(), cpu_seconds: 1.0 }, &points, &bars(), &found);
        assert_eq!(text.matches("| miss |").count(), 1);
        assert_eq!(text.matches("| outer line |").count(), 4);
        assert!(text.contains("no figure: deck failed"));
    }
}
