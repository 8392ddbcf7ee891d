// ---------------------------------------------------------------------------
// qa.rs : pending-list rules
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;

use anyhow::{bail, Context, Result};

use crate::char::table_value;
use crate::kit::shipped::{Shipped, ShippedTiming};
use crate::liberty::CellDerates;

/// signoff checks that are accuracy gates, and the project's own gate prefix.
const GATE_CHECKS: [&str; 2] = ["reference", "arcs"];
const GATE_PREFIX: &str = "gate:";

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

/// Rows of a pending list: key, white space, reason. A row without a reason is an error.
pub fn parse_pending(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = line.split_once(char::is_whitespace) else {
            bail!("pending line {}: no reason in '{line}'", number + 1);
        };
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("pending line {}: no reason in '{line}'", number + 1);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// A missed arc from build/char/misses.txt: CELL/ARC, tab, reason.
pub fn parse_misses(text: &str) -> Result<Vec<(String, String)>> {
    let mut misses = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let Some((name, reason)) = line.split_once('\t') else {
            bail!("misses line {}: unparsed '{line}'", number + 1);
        };
        if !name.contains('/') {
            bail!("misses line {}: '{name}' is not CELL/ARC", number + 1);
        }
        misses.push((name.to_string(), reason.to_string()));
    }
    Ok(misses)
}

/// The arc name of a cell whose depth derates missed, on the miss list.
pub const DERATE_MISS: &str = "ocv_derate";

fn names_gate(key: &str) -> bool {
    if key.starts_with(GATE_PREFIX) {
        return true;
    }
    let parts: Vec<&str> = key.split(':').collect();
    parts.len() >= 2 && parts[0] != "arc" && parts[0] != "part" && parts[0] != "fault" && GATE_CHECKS.contains(&parts[1])
}

/// What a release part's row stands for.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Part {
    /// Derates by depth and distance in the corner's library
    Distance,
    /// The corner's library
    Library,
    /// Sigma tables and derates in the corner's library
    Variation,
}

/// Parts of the release that stand on the pending list, each under its own
/// key, from the moment the specification names them until they are built.
pub const RELEASE_PARTS: [(&str, &str, &str, Part); 7] = [
    ("part:distance-aocv", "distance-indexed derates in the tt library", "tt", Part::Distance),
    ("epav-corners:liberty:ss/present", "the ss library", "ss", Part::Library),
    ("epav-corners:liberty:ff/present", "the ff library", "ff", Part::Library),
    ("part:ocv-ss", "sigma tables and derates in the ss library", "ss", Part::Variation),
    ("part:ocv-ff", "sigma tables and derates in the ff library", "ff", Part::Variation),
    ("kit:sg13g2", "the sg13g2 library", "typ", Part::Library),
    ("part:ocv-sg13g2", "sigma tables and derates in the sg13g2 library", "typ", Part::Variation),
];

/// The release parts that the libraries in `folder` hold. The built
/// corner's library must be there; another corner's may be missing.
pub fn built_parts(spec: &crate::spec::Spec, folder: &std::path::Path) -> Result<Built> {
    let mut built = Built::new();
    let built_corner = spec.corner().library_name()?;
    let path = folder.join(format!("{built_corner}.lib"));
    if !path.exists() {
        bail!("no library {} of the built corner", path.display());
    }
    for (key, _, corner, part) in RELEASE_PARTS {
        let path = folder.join(format!("{}.lib", spec.corner_named(corner)?.library_name()?));
        if !path.exists() {
            continue;
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let derates = crate::liberty::read_derates(&text).with_context(|| path.display().to_string())?;
        let holds = match part {
            Part::Library => true,
            Part::Distance => !derates.is_empty() && derates.values().all(|d| !d.distances.is_empty()),
            Part::Variation => text.contains("ocv_sigma_cell_rise") && !derates.is_empty(),
        };
        if holds {
            built.insert(key);
        }
    }
    Ok(built)
}

/// The release parts that a run has built, by key.
pub type Built = BTreeSet<&'static str>;

/// The rules: no row names an accuracy gate or stands for more than it names;
/// every miss stands on the list, an arc under arc:CELL/ARC and a cell's
/// derates under derate:CELL with the measured error, and a whole cell as
/// NAME:liberty:CELL/CORNER/present; every arc: and derate: row is a current
/// miss; a release part stands on the list exactly while it is not built; and
/// any other row is a fault of the sign-off tool, its reason starting 'tool:'.
pub fn check_pending(rows: &[Row], misses: &[(String, String)], name: &str, corner: &str, built: &Built) -> Result<()> {
    let mut faults = Vec::new();
    for row in rows {
        if names_gate(&row.key) {
            faults.push(format!("{} names an accuracy gate", row.key));
        }
        if row.key.contains('*') {
            faults.push(format!("{} is a wildcard: a row names what fails", row.key));
        }
    }
    let keys: BTreeSet<&str> = rows.iter().map(|r| r.key.as_str()).collect();
    let mut missed = BTreeSet::new();
    for (arc, reason) in misses {
        let (cell, which) = arc.split_once('/').expect("checked when parsed");
        let key = if which == "*" {
            format!("{name}:liberty:{cell}/{corner}/present")
        } else if which == DERATE_MISS {
            format!("derate:{cell}")
        } else {
            format!("arc:{arc}")
        };
        missed.insert(key.clone());
        match rows.iter().find(|r| r.key == key) {
            None => faults.push(format!("{key} is missed ({reason}) but not on the pending list")),
            Some(row) if which != "*" && !row.reason.contains("error") => {
                faults.push(format!("{key} does not give its measured error"))
            }
            Some(_) => {}
        }
    }
    for key in keys.iter().filter(|k| k.starts_with("arc:") || k.starts_with("derate:")) {
        if !missed.contains(*key) {
            faults.push(format!("{key} is on the pending list but was not missed"));
        }
    }

    // the release's parts
    for (key, part, _, _) in RELEASE_PARTS {
        match (keys.contains(key), built.contains(key)) {
            (true, true) => faults.push(format!("{key} stands on the pending list, but {part} is built")),
            (false, false) => faults.push(format!("{key} is not on the pending list, and {part} is not built")),
            _ => {}
        }
    }
    let cell_present = |key: &str| key.starts_with(&format!("{name}:liberty:")) && key.ends_with(&format!("/{corner}/present"));
    for row in rows {
        let known = row.key.starts_with("arc:") || row.key.starts_with("derate:") || cell_present(&row.key) || RELEASE_PARTS.iter().any(|(key, _, _, _)| *key == row.key);
        if !known && !row.reason.starts_with("tool:") {
            faults.push(format!("{} is neither a miss, a part of the release nor a fault of the tool", row.key));
        }
    }
    if !faults.is_empty() {
        bail!("pending list:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Depth derates
// ---------------------------------------------------------------------------

/// A late derate below 1, an early one above 1, or one that is not finite
/// is an error. A late derate that rises with depth or falls with distance,
/// or an early one that falls with depth or rises with distance, makes the
/// cell's table a miss, returned with its values.
pub fn derate_rules(derates: &CellDerates) -> Result<Option<String>> {
    let count = derates.depths.len();
    let columns = derates.columns();
    if count == 0 || derates.early.len() != count || derates.late.len() != count {
        bail!("{count} depths, {} early and {} late rows", derates.early.len(), derates.late.len());
    }
    let place = |k: usize, j: usize| match derates.distances.get(j) {
        Some(distance) => format!("depth {} distance {distance}", derates.depths[k]),
        None => format!("depth {}", derates.depths[k]),
    };
    for k in 0..count {
        if derates.early[k].len() != columns || derates.late[k].len() != columns {
            bail!("depth {} has {} early and {} late values for {columns} distances", derates.depths[k], derates.early[k].len(), derates.late[k].len());
        }
        for j in 0..columns {
            let (early, late) = (derates.early[k][j], derates.late[k][j]);
            if !late.is_finite() || !early.is_finite() {
                bail!("derates at {} are {early} early and {late} late, not finite", place(k, j));
            }
            if late < 1.0 {
                bail!("late derate {late:.6} at {} is below 1", place(k, j));
            }
            if early > 1.0 {
                bail!("early derate {early:.6} at {} is above 1", place(k, j));
            }
        }
    }

    // with depth, at each distance
    for j in 0..columns {
        for k in 1..count {
            let (late, early) = ((derates.late[k - 1][j], derates.late[k][j]), (derates.early[k - 1][j], derates.early[k][j]));
            if late.1 > late.0 {
                return Ok(Some(format!("late derate rises from {:.6} at {} to {:.6} at {}", late.0, place(k - 1, j), late.1, place(k, j))));
            }
            if early.1 < early.0 {
                return Ok(Some(format!("early derate falls from {:.6} at {} to {:.6} at {}", early.0, place(k - 1, j), early.1, place(k, j))));
            }
        }
    }

    // with distance, at each depth
    for k in 0..count {
        for j in 1..columns {
            let (late, early) = ((derates.late[k][j - 1], derates.late[k][j]), (derates.early[k][j - 1], derates.early[k][j]));
            if late.1 < late.0 {
                return Ok(Some(format!("late derate falls from {:.6} at {} to {:.6} at {}", late.0, place(k, j - 1), late.1, place(k, j))));
            }
            if early.1 > early.0 {
                return Ok(Some(format!("early derate rises from {:.6} at {} to {:.6} at {}", early.0, place(k, j - 1), early.1, place(k, j))));
            }
        }
    }
    Ok(None)
}

// ---------------------------------------------------------------------------
// Arc coverage against the shipped library
// ---------------------------------------------------------------------------

/// How a shipped arc, or a written one, stands.
#[derive(Clone, Debug, PartialEq)]
pub enum Standing {
    Written,
    /// On the pending list with this reason.
    Listed(String),
    /// The whole cell stands on the pending list.
    CellListed,
    /// Written, but the kit ships no such arc.
    Extra,
    Missing,
}

/// One arc of a listed cell against the shipped library.
#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub cell: String,
    /// RELATED->PIN/TIMING_TYPE
    pub arc: String,
    pub standing: Standing,
    pub kit_sense: Option<String>,
    pub sense: Option<String>,
    /// Median of |written - kit| / kit over the kit's points of the four NLDM tables, in percent.
    pub nldm_median_pct: Option<f64>,
    /// Written minus kit over the kit's points of every constraint table, in library time units.
    pub constraint: Vec<(String, f64, f64, f64)>,
}

/// Key of a timing group against one of its related pins.
pub fn arc_key(timing: &ShippedTiming, related: &str) -> String {
    format!("{related}->{}/{}", timing.pin, timing.timing_type)
}

fn keyed(timings: &[ShippedTiming]) -> Vec<(String, &ShippedTiming)> {
    let mut keys = Vec::new();
    for timing in timings {
        for related in timing.related_pin.split_whitespace() {
            keys.push((arc_key(timing, related), timing));
        }
    }
    keys
}

fn median(mut values: Vec<f64>) -> Option<f64> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        return None;
    }
    values.sort_by(f64::total_cmp);
    let n = values.len();
    Some(if n % 2 == 1 { values[n / 2] } else { 0.5 * (values[n / 2 - 1] + values[n / 2]) })
}

/// Written against kit at every point of the kit's tables of one kind.
fn compare(kit: &ShippedTiming, written: &ShippedTiming, kinds: &[&str]) -> Result<Vec<(String, f64, f64, f64)>> {
    let mut points = Vec::new();
    for kind in kinds {
        let (Some(kit_table), Some(table)) = (kit.tables.get(*kind), written.tables.get(*kind)) else { continue };
        for (i, &x) in kit_table.index_1.iter().enumerate() {
            if kit_table.index_2.is_empty() {
                let ours = table_value(table, x, None)?;
                points.push((format!("{kind} {x}"), kit_table.values[0][i], ours, ours - kit_table.values[0][i]));
                continue;
            }
            for (j, &y) in kit_table.index_2.iter().enumerate() {
                let ours = table_value(table, x, Some(y))?;
                points.push((format!("{kind} {x} {y}"), kit_table.values[i][j], ours, ours - kit_table.values[i][j]));
            }
        }
    }
    Ok(points)
}

/// The four NLDM tables, which the kit's median error is taken over.
pub const NLDM_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// One point of a kit NLDM table against the written arc there, in library time units.
#[derive(Clone, Debug, PartialEq)]
pub struct NldmPoint {
    pub cell: String,
    pub arc: String,
    /// The table and its index values.
    pub point: String,
    pub kit: f64,
    pub written: f64,
}

/// Every point of the kit's NLDM tables for each written arc of the listed
/// cells. A cell or arc left out of the written library has no points.
pub fn nldm_points(kit: &Shipped, written: &Shipped, cells: &[String]) -> Result<Vec<NldmPoint>> {
    let mut points = Vec::new();
    for cell in cells {
        let shipped = kit.cell(cell)?;
        let Some(ours) = written.cells.get(cell) else { continue };
        let ours = keyed(&ours.timings);
        for (key, timing) in keyed(&shipped.timings) {
            let Some((_, mine)) = ours.iter().find(|(k, _)| *k == key) else { continue };
            for (point, kit, written, _) in compare(timing, mine, &NLDM_TABLES)? {
                points.push(NldmPoint { cell: cell.clone(), arc: key.clone(), point, kit, written });
            }
        }
    }
    Ok(points)
}

/// Every arc the kit ships for the listed cells must be written, or stand on
/// the pending list under arc:CELL/ARC with its measured error, or belong to a
/// cell that stands there whole. Returns the findings and the faults.
pub fn coverage(kit: &Shipped, written: &Shipped, cells: &[String], rows: &[Row], name: &str, corner: &str) -> Result<(Vec<Finding>, Vec<String>)> {
    let mut findings = Vec::new();
    let mut faults = Vec::new();
    for cell in cells {
        let shipped = kit.cell(cell)?;
        let whole = rows.iter().any(|r| r.key == format!("{name}:liberty:{cell}/{corner}/present"));
        let written_cell = written.cells.get(cell);
        if written_cell.is_none() && !whole {
            faults.push(format!("{cell} is neither written nor on the pending list"));
        }
        let ours = written_cell.map(|c| keyed(&c.timings)).unwrap_or_default();
        for (key, timing) in keyed(&shipped.timings) {
            let mut finding = Finding {
                cell: cell.clone(),
                arc: key.clone(),
                standing: Standing::Missing,
                kit_sense: timing.timing_sense.clone(),
                sense: None,
                nldm_median_pct: None,
                constraint: Vec::new(),
            };
            if let Some((_, mine)) = ours.iter().find(|(k, _)| *k == key) {
                finding.standing = Standing::Written;
                finding.sense = mine.timing_sense.clone();
                let delays = compare(timing, mine, &NLDM_TABLES)?;
                finding.nldm_median_pct = median(delays.iter().map(|p| 100.0 * (p.3 / p.1).abs()).collect());
                finding.constraint = compare(timing, mine, &["rise_constraint", "fall_constraint"])?;
            } else if let Some(row) = rows.iter().find(|r| r.key == format!("arc:{cell}/{key}")) {
                if row.reason.contains("error") {
                    finding.standing = Standing::Listed(row.reason.clone());
                } else {
                    faults.push(format!("arc:{cell}/{key} does not give its measured error"));
                }
            } else if whole && written_cell.is_none() {
                finding.standing = Standing::CellListed;
            } else {
                faults.push(format!("{cell} {key} is shipped, but neither written nor on the pending list"));
            }
            findings.push(finding);
        }
        let theirs = keyed(&shipped.timings);
        for (key, mine) in &ours {
            if !theirs.iter().any(|(k, _)| k == key) {
                findings.push(Finding {
                    cell: cell.clone(),
                    arc: key.clone(),
                    standing: Standing::Extra,
                    kit_sense: None,
                    sense: mine.timing_sense.clone(),
                    nldm_median_pct: None,
                    constraint: Vec::new(),
                });
            }
        }
    }
    Ok((findings, faults))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rows(text: &str) -> Vec<Row> {
        parse_pending(text).unwrap()
    }

    /// The release's rows, each with a reason.
    fn release() -> String {
        RELEASE_PARTS.iter().map(|(key, part, _, _)| format!("{key}  {part} is not built yet\n")).collect()
    }

    fn none_built() -> Built {
        Built::new()
    }

    fn rows_with_release(text: &str) -> Vec<Row> {
        rows(&format!("{text}{}", release()))
    }

    #[test]
    fn clean_list_passes() {
        check_pending(&rows(&release()), &[], "epav", "tt", &none_built()).unwrap();
        let tool = rows_with_release("epav:liberty:ss/dropped  tool: signoff reads no corner of this name\n");
        check_pending(&tool, &[], "epav", "tt", &none_built()).unwrap();
    }

    #[test]
    fn built_part_on_the_list_fails() {
        for (key, _, _, _) in RELEASE_PARTS {
            let built: Built = [key].into_iter().collect();
            let error = check_pending(&rows(&release()), &[], "epav", "tt", &built).unwrap_err().to_string();
            assert!(error.contains(&format!("{key} stands on the pending list, but")), "{key}: {error}");
            let without: Vec<Row> = rows(&release()).into_iter().filter(|r| r.key != key).collect();
            check_pending(&without, &[], "epav", "tt", &built).unwrap();
        }
    }

    #[test]
    fn unbuilt_part_off_the_list_fails() {
        for (key, _, _, _) in RELEASE_PARTS {
            let without: Vec<Row> = rows(&release()).into_iter().filter(|r| r.key != key).collect();
            let error = check_pending(&without, &[], "epav", "tt", &none_built()).unwrap_err().to_string();
            assert!(error.contains(&format!("{key} is not on the pending list")), "{key}: {error}");
        }
    }

    #[test]
    fn unknown_row_fails() {
        for text in ["part:sigma  not built yet\n", "fault:enable-sense  not written yet\n", "epav:liberty:nokit_inv/ss/present  not characterised\n"] {
            let error = check_pending(&rows_with_release(text), &[], "epav", "tt", &none_built()).unwrap_err().to_string();
            assert!(error.contains("neither a miss"), "{text}: {error}");
        }
    }

    #[test]
    fn wildcard_rows_fail() {
        for key in ["arc:*", "arc:nokit_inv/*", "arc:*/A->Y/combinational", "epav:liberty:*/tt/present"] {
            let list = rows_with_release(&format!("{key}  an arc that misses, with its measured error\n"));
            let error = check_pending(&list, &[], "epav", "tt", &none_built()).unwrap_err().to_string();
            assert!(error.contains("wildcard"), "{key}: {error}");
        }
        // nor does a wildcard stand in for the arc that missed
        let misses = vec![("nokit_inv/A->Y/combinational".to_string(), "between-point error 1.2".to_string())];
        let list = rows_with_release("arc:*  an arc that misses, with its measured error\narc:nokit_inv/A->Y/combinational  between-point error 1.2 of the bar\n");
        assert!(check_pending(&list, &misses, "epav", "tt", &none_built()).is_err());
    }

    #[test]
    fn gate_rows_fail() {
        for key in ["epav:reference", "epav:arcs:nokit_inv/tt", "gate:sigma-unseen"] {
            let list = rows_with_release(&format!("{key}  missed\n"));
            assert!(check_pending(&list, &[], "epav", "tt", &none_built()).is_err(), "{key}");
        }
        let list = rows_with_release("epav:liberty:nokit_inv/tt/present  not characterised\n");
        check_pending(&list, &[("nokit_inv/*".into(), "deck failed".into())], "epav", "tt", &none_built()).unwrap();
    }

    #[test]
    fn unlisted_miss_fails() {
        let misses = vec![("nokit_inv/A->Y".to_string(), "between-point error 1.2".to_string())];
        assert!(check_pending(&rows(&release()), &misses, "epav", "tt", &none_built()).is_err());
        let listed = rows_with_release("arc:nokit_inv/A->Y  between-point error 1.2 of the bar\n");
        check_pending(&listed, &misses, "epav", "tt", &none_built()).unwrap();
        let no_error = rows_with_release("arc:nokit_inv/A->Y  does not work\n");
        assert!(check_pending(&no_error, &misses, "epav", "tt", &none_built()).is_err());
    }

    #[test]
    fn stale_arc_row_fails() {
        let list = rows_with_release("arc:nokit_inv/A->Y  between-point error 1.2 of the bar\n");
        let error = check_pending(&list, &[], "epav", "tt", &none_built()).unwrap_err().to_string();
        assert!(error.contains("was not missed"), "{error}");
    }

    const SMALL: &str = include_str!("../tests/cases/liberty_small.lib");

    fn small() -> Shipped {
        crate::kit::shipped::parse(SMALL).unwrap()
    }

    fn cells() -> Vec<String> {
        vec!["nokit_inv".to_string(), "nokit_keeper".to_string()]
    }

    #[test]
    fn library_covers_itself() {
        let (findings, faults) = coverage(&small(), &small(), &cells(), &[], "epav", "tt").unwrap();
        assert!(faults.is_empty(), "{faults:?}");
        assert!(findings.iter().all(|f| f.standing == Standing::Written));
        let inverter = findings.iter().find(|f| f.arc == "IN->OUT/combinational").unwrap();
        assert_eq!(inverter.nldm_median_pct, Some(0.0));
        assert_eq!(inverter.sense, inverter.kit_sense);
        let hold = findings.iter().find(|f| f.arc.ends_with("/hold_rising")).unwrap();
        assert_eq!(hold.constraint.len(), 3);
        assert!(hold.constraint.iter().all(|p| p.3 == 0.0));
    }

    #[test]
    fn removed_arc_fails_unless_listed() {
        let mut written = small();
        let removed = written.cells.get_mut("nokit_keeper").unwrap().timings.remove(0);
        let key = format!("arc:nokit_keeper/{}", arc_key(&removed, &removed.related_pin));
        let (_, faults) = coverage(&small(), &written, &cells(), &[], "epav", "tt").unwrap();
        assert_eq!(faults.len(), 1, "{faults:?}");
        assert!(faults[0].contains("hold_rising"));

        let listed = rows(&format!("{key}  no figure and no error measured: the low end passes\n"));
        let (findings, faults) = coverage(&small(), &written, &cells(), &listed, "epav", "tt").unwrap();
        assert!(faults.is_empty(), "{faults:?}");
        assert!(findings.iter().any(|f| matches!(f.standing, Standing::Listed(_))));

        let no_error = rows(&format!("{key}  not built\n"));
        assert_eq!(coverage(&small(), &written, &cells(), &no_error, "epav", "tt").unwrap().1.len(), 1);

        // an arc of another timing type does not stand in for it
        let mut retyped = small();
        retyped.cells.get_mut("nokit_keeper").unwrap().timings[0].timing_type = "setup_rising".into();
        let (findings, faults) = coverage(&small(), &retyped, &cells(), &[], "epav", "tt").unwrap();
        assert_eq!(faults.len(), 1);
        assert!(findings.iter().any(|f| f.standing == Standing::Extra));
    }

    #[test]
    fn missing_cell_fails_unless_listed() {
        let mut written = small();
        written.cells.remove("nokit_inv");
        let (_, faults) = coverage(&small(), &written, &cells(), &[], "epav", "tt").unwrap();
        assert_eq!(faults.len(), 2, "{faults:?}");
        let listed = rows("epav:liberty:nokit_inv/tt/present  not characterised\n");
        let (findings, faults) = coverage(&small(), &written, &cells(), &listed, "epav", "tt").unwrap();
        assert!(faults.is_empty(), "{faults:?}");
        assert!(findings.iter().any(|f| f.standing == Standing::CellListed));
        // a cell the kit does not ship cannot be judged
        assert!(coverage(&small(), &written, &["nokit_nand".to_string()], &[], "epav", "tt").is_err());
    }

    #[test]
    fn differences_against_the_kit() {
        // every delay table 20% fast, and one constraint point 5 ps late
        let mut written = small();
        for table in written.cells.get_mut("nokit_inv").unwrap().timings[0].tables.values_mut() {
            for value in table.values.iter_mut().flatten() {
                *value *= 0.8;
            }
        }
        let keeper = written.cells.get_mut("nokit_keeper").unwrap();
        keeper.timings[0].tables.get_mut("rise_constraint").unwrap().values[0][1] += 0.005;
        let (findings, faults) = coverage(&small(), &written, &cells(), &[], "epav", "tt").unwrap();
        assert!(faults.is_empty());
        let inverter = findings.iter().find(|f| f.arc == "IN->OUT/combinational").unwrap();
        assert!((inverter.nldm_median_pct.unwrap() - 20.0).abs() < 1e-9);
        let hold = findings.iter().find(|f| f.arc.ends_with("/hold_rising")).unwrap();
        let moved: Vec<f64> = hold.constraint.iter().map(|p| p.3).collect();
        assert!((moved[1] - 0.005).abs() < 1e-12 && moved[0] == 0.0 && moved[2] == 0.0, "{moved:?}");
    }

    #[test]
    fn nldm_points_of_written_arcs() {
        let mut written = small();
        for table in written.cells.get_mut("nokit_inv").unwrap().timings[0].tables.values_mut() {
            for value in table.values.iter_mut().flatten() {
                *value *= 0.8;
            }
        }
        let points = nldm_points(&small(), &written, &cells()).unwrap();
        assert!(!points.is_empty());
        assert!(points.iter().all(|p| p.cell == "nokit_inv" && NLDM_TABLES.iter().any(|t| p.point.starts_with(t))));
        assert!(points.iter().all(|p| (p.written - 0.8 * p.kit).abs() < 1e-12));
        // a cell left out of the written library has no points
        written.cells.remove("nokit_inv");
        assert!(nldm_points(&small(), &written, &cells()).unwrap().is_empty());
        assert!(nldm_points(&small(), &written, &["nokit_none".to_string()]).is_err());
    }

    #[test]
    fn medians() {
        assert_eq!(median(vec![3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(vec![4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(vec![]), None);
        assert_eq!(median(vec![1.0, f64::NAN]), None);
    }

    /// The listed cells' arcs in the kit's own library, which covers itself,
    /// and the same library with the latch's pulse width taken out.
    #[test]
    fn kit_arcs_of_the_listed_cells() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = crate::spec::read_spec(&root.join("spec/limits.toml")).unwrap();
        let paths = crate::kit::Paths::from_spec(&spec).expect("PDK_ROOT names the kit");
        let kit = crate::kit::shipped::read(&paths.liberty).unwrap();
        let (findings, faults) = coverage(&kit, &kit, spec.required(), &[], "epav", "tt").unwrap();
        assert!(faults.is_empty(), "{faults:?}");
        let arcs: Vec<&str> = findings.iter().filter(|f| f.cell.ends_with("inputisolatch_1")).map(|f| f.arc.as_str()).collect();
        for arc in ["SLEEP_B->D/setup_falling", "SLEEP_B->D/hold_falling", "SLEEP_B->SLEEP_B/min_pulse_width", "D->Q/combinational", "SLEEP_B->Q/rising_edge"] {
            assert!(arcs.contains(&arc), "{arc} not in {arcs:?}");
        }

        let mut written = kit.clone();
        let latch = written.cells.get_mut("sky130_fd_sc_hd__lpflow_inputisolatch_1").unwrap();
        latch.timings.retain(|t| t.timing_type != "min_pulse_width");
        let (_, faults) = coverage(&kit, &written, spec.required(), &[], "epav", "tt").unwrap();
        assert_eq!(faults.len(), 1, "{faults:?}");
        assert!(faults[0].contains("SLEEP_B->SLEEP_B/min_pulse_width"));
    }

    fn derates(late: &[f64], early: &[f64]) -> CellDerates {
        CellDerates {
            depths: (1..=late.len()).map(|d| d as f64).collect(),
            distances: Vec::new(),
            early: early.iter().map(|&v| vec![v]).collect(),
            late: late.iter().map(|&v| vec![v]).collect(),
        }
    }

    #[test]
    fn derate_invariants_just_past_each_bound() {
        assert_eq!(derate_rules(&derates(&[1.1, 1.05, 1.0], &[0.9, 0.95, 1.0])).unwrap(), None);
        assert!(derate_rules(&derates(&[1.1, 0.999999], &[0.9, 0.95])).unwrap_err().to_string().contains("below 1"));
        assert!(derate_rules(&derates(&[1.1, 1.05], &[0.9, 1.000001])).unwrap_err().to_string().contains("above 1"));
        assert!(derate_rules(&derates(&[1.1, f64::NAN], &[0.9, 0.95])).is_err());
        assert!(derate_rules(&derates(&[1.1, 1.05], &[f64::INFINITY, 0.95])).is_err());
        assert!(derate_rules(&derates(&[1.1], &[0.9, 0.95])).is_err());
        // an early/late swap fails on a value
        assert!(derate_rules(&derates(&[0.9, 0.95], &[1.1, 1.05])).is_err());
    }

    #[test]
    fn derates_against_depth_in_both_orders() {
        let rising = derate_rules(&derates(&[1.05, 1.0500001], &[0.95, 0.95])).unwrap().unwrap();
        assert!(rising.contains("late derate rises") && rising.contains("depth 1") && rising.contains("depth 2"), "{rising}");
        assert_eq!(derate_rules(&derates(&[1.0500001, 1.05], &[0.95, 0.95])).unwrap(), None);
        let falling = derate_rules(&derates(&[1.05, 1.04], &[0.95, 0.9499999])).unwrap().unwrap();
        assert!(falling.contains("early derate falls"), "{falling}");
        assert_eq!(derate_rules(&derates(&[1.05, 1.04], &[0.9499999, 0.95])).unwrap(), None);
    }

    /// Two depths by two distances: late rows and early rows.
    fn by_distance(late: [[f64; 2]; 2], early: [[f64; 2]; 2]) -> CellDerates {
        CellDerates {
            depths: vec![1.0, 2.0],
            distances: vec![0.0, 1000.0],
            early: early.iter().map(|row| row.to_vec()).collect(),
            late: late.iter().map(|row| row.to_vec()).collect(),
        }
    }

    #[test]
    fn derates_against_distance_in_both_orders() {
        let sound_early = [[0.9, 0.89], [0.95, 0.94]];
        let sound_late = [[1.1, 1.11], [1.05, 1.06]];
        assert_eq!(derate_rules(&by_distance(sound_late, sound_early)).unwrap(), None);

        // a late derate just falling with distance, and just rising
        let falling = derate_rules(&by_distance([[1.1, 1.11], [1.05, 1.0499999]], sound_early)).unwrap().unwrap();
        assert!(falling.contains("late derate falls") && falling.contains("depth 2 distance 0") && falling.contains("depth 2 distance 1000"), "{falling}");
        assert_eq!(derate_rules(&by_distance([[1.1, 1.11], [1.05, 1.0500001]], sound_early)).unwrap(), None);

        // an early derate just rising with distance, and just falling
        let rising = derate_rules(&by_distance(sound_late, [[0.9, 0.9000001], [0.95, 0.94]])).unwrap().unwrap();
        assert!(rising.contains("early derate rises") && rising.contains("depth 1 distance 1000"), "{rising}");
        assert_eq!(derate_rules(&by_distance(sound_late, [[0.9, 0.8999999], [0.95, 0.94]])).unwrap(), None);

        // the rules on depth hold at every distance
        let far = derate_rules(&by_distance([[1.1, 1.06], [1.05, 1.0600001]], sound_early)).unwrap().unwrap();
        assert!(far.contains("late derate rises") && far.contains("distance 1000"), "{far}");
        let mut ragged = by_distance(sound_late, sound_early);
        ragged.late[1].pop();
        assert!(derate_rules(&ragged).is_err());
        let mut below = by_distance(sound_late, sound_early);
        below.late[0][1] = 0.9999999;
        assert!(derate_rules(&below).unwrap_err().to_string().contains("distance 1000"));
    }

    #[test]
    fn derate_misses_stand_under_their_own_key() {
        let misses = vec![("nokit_inv/ocv_derate".to_string(), "late derate rises".to_string())];
        let listed = rows_with_release("derate:nokit_inv   late derate rises, error 0.001 at depth 2\n");
        assert!(check_pending(&listed, &misses, "epav", "tt", &none_built()).is_ok());
        assert!(check_pending(&rows(&release()), &misses, "epav", "tt", &none_built()).is_err());
        assert!(check_pending(&listed, &[], "epav", "tt", &none_built()).unwrap_err().to_string().contains("not missed"));
        let no_error = rows_with_release("derate:nokit_inv   late derate rises\n");
        assert!(check_pending(&no_error, &misses, "epav", "tt", &none_built()).is_err());
    }

    #[test]
    fn garbled_input_fails() {
        assert!(parse_pending("part:sigma\n").is_err());
        assert!(parse_misses("nokit_inv A->Y failed\n").is_err());
        assert!(parse_misses("nokit_inv\tfailed\n").is_err());
    }
}
