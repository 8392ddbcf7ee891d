// ---------------------------------------------------------------------------
// report/mod.rs : proof and variation reports
// ---------------------------------------------------------------------------

pub mod histogram;
pub mod ring;
pub mod variation;

use std::fmt::Write as _;

use crate::qa::{Finding, Standing};

fn standing(finding: &Finding) -> String {
    match &finding.standing {
        Standing::Written => "written".to_string(),
        Standing::Listed(reason) => format!("listed: {reason}"),
        Standing::CellListed => "cell listed".to_string(),
        Standing::Extra => "written, not in the kit".to_string(),
        Standing::Missing => "MISSING".to_string(),
    }
}

fn sense(finding: &Finding) -> String {
    let word = |sense: &Option<String>| sense.clone().unwrap_or_else(|| "-".to_string());
    let agree = if finding.kit_sense == finding.sense { "agrees" } else { "differs" };
    match finding.standing {
        Standing::Written => format!("{agree} ({} / {})", word(&finding.kit_sense), word(&finding.sense)),
        _ => format!("{} / {}", word(&finding.kit_sense), word(&finding.sense)),
    }
}

/// Findings against the shipped library: one row an arc, then every
/// constraint point. Times are in ps, from library time units of `time_unit_ns`.
pub fn findings(findings: &[Finding], faults: &[String], run: &str, time_unit_ns: f64) -> String {
    let ps = |value: f64| value * time_unit_ns * 1e3;
    let mut text = String::new();
    let _ = writeln!(text, "## Findings against the shipped library\n");
    let _ = writeln!(text, "Made by {run}. Each arc of the kit's library for the listed cells is compared with the");
    let _ = writeln!(text, "written one. The findings are reported, not required to be zero.\n");
    let _ = writeln!(
        text,
        "The table below gives each arc's standing, its timing_sense in the kit and here, the median of\n\
         |written - kit| / kit over the kit's points of the four NLDM tables, and for a constraint the\n\
         median and the largest written - kit difference over its points.\n"
    );
    let _ = writeln!(text, "| cell | arc | standing | timing_sense (kit / written) | NLDM median error | constraint difference (median, largest) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for finding in findings {
        let nldm = finding.nldm_median_pct.map_or("-".to_string(), |pct| format!("{pct:.1}%"));
        let constraint = if finding.constraint.is_empty() {
            "-".to_string()
        } else {
            let mut differences: Vec<f64> = finding.constraint.iter().map(|p| p.3).collect();
            differences.sort_by(f64::total_cmp);
            let n = differences.len();
            let middle = if n % 2 == 1 { differences[n / 2] } else { 0.5 * (differences[n / 2 - 1] + differences[n / 2]) };
            let largest = differences.iter().copied().fold(0.0_f64, |a, b| if b.abs() > a.abs() { b } else { a });
            format!("{:+.1} ps, {:+.1} ps", ps(middle), ps(largest))
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {nldm} | {constraint} |",
            finding.cell.trim_start_matches("sky130_fd_sc_hd__"),
            finding.arc,
            standing(finding),
            sense(finding)
        );
    }

    let points: Vec<&Finding> = findings.iter().filter(|f| !f.constraint.is_empty()).collect();
    if !points.is_empty() {
        let _ = writeln!(
            text,
            "\nThe table below gives every constraint point, indexed by the related and then the constrained\n\
             pin's transition (ns).\n"
        );
        let _ = writeln!(text, "| cell | arc | table and point | kit | written | written - kit |");
        let _ = writeln!(text, "|---|---|---|---|---|---|");
        for finding in points {
            for (point, kit, written, difference) in &finding.constraint {
                let _ = writeln!(
                    text,
                    "| {} | {} | {point} | {:.1} ps | {:.1} ps | {:+.1} ps |",
                    finding.cell.trim_start_matches("sky130_fd_sc_hd__"),
                    finding.arc,
                    ps(*kit),
                    ps(*written),
                    ps(*difference)
                );
            }
        }
    }

    let _ = writeln!(text);
    if faults.is_empty() {
        let _ = writeln!(text, "Coverage: every shipped arc of the listed cells is written or on the pending list.");
    } else {
        let _ = writeln!(text, "Coverage FAILS:\n");
        for fault in faults {
            let _ = writeln!(text, "- {fault}");
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn finding(arc: &str, standing: Standing) -> Finding {
        Finding {
            cell: "nokit_latch".into(),
            arc: arc.into(),
            standing,
            kit_sense: Some("positive_unate".into()),
            sense: Some("positive_unate".into()),
            nldm_median_pct: Some(12.345),
            constraint: Vec::new(),
        }
    }

    #[test]
    fn rows_and_units() {
        let mut hold = finding("G->D/hold_falling", Standing::Written);
        hold.kit_sense = None;
        hold.sense = None;
        hold.nldm_median_pct = None;
        // a 10 ps time unit: kit -0.02 and written -0.01 units
        hold.constraint = vec![("rise_constraint 0.01 0.5".into(), -0.02, -0.01, 0.01), ("fall_constraint 0.01 0.5".into(), 0.03, 0.0, -0.03)];
        let mut flipped = finding("D->Q/combinational", Standing::Written);
        flipped.sense = Some("negative_unate".into());
        let text = findings(&[flipped, hold, finding("G->Q/rising_edge", Standing::Listed("no figure, error 3 ps".into()))], &[], "a test", 0.01);
        assert!(text.contains("| nokit_latch | D->Q/combinational | written | differs (positive_unate / negative_unate) | 12.3% | - |"), "{text}");
        assert!(text.contains("| agrees (- / -) | - | -0.1 ps, -0.3 ps |"), "{text}");
        assert!(text.contains("| rise_constraint 0.01 0.5 | -0.2 ps | -0.1 ps | +0.1 ps |"), "{text}");
        assert!(text.contains("listed: no figure, error 3 ps"));
        assert!(text.contains("every shipped arc"));
        let failing = findings(&[finding("D->Q/combinational", Standing::Missing)], &["nokit_latch D->Q is shipped".into()], "a test", 1.0);
        assert!(failing.contains("Coverage FAILS") && failing.contains("MISSING"));
    }
}
