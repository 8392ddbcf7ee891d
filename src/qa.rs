// ---------------------------------------------------------------------------
// qa.rs : pending-list rules
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;

use anyhow::{bail, Result};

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

fn names_gate(key: &str) -> bool {
    if key.starts_with(GATE_PREFIX) {
        return true;
    }
    let parts: Vec<&str> = key.split(':').collect();
    parts.len() >= 2 && parts[0] != "arc" && parts[0] != "part" && parts[0] != "fault" && GATE_CHECKS.contains(&parts[1])
}

/// The rules: no row names an accuracy gate; every miss stands on the list, an
/// arc under arc:CELL/ARC with its measured error and a whole cell as
/// NAME:liberty:CELL/CORNER/present; every arc:CELL/ARC row is a current miss.
pub fn check_pending(rows: &[Row], misses: &[(String, String)], name: &str, corner: &str) -> Result<()> {
    let mut faults = Vec::new();
    for row in rows {
        if names_gate(&row.key) {
            faults.push(format!("{} names an accuracy gate", row.key));
        }
    }
    let keys: BTreeSet<&str> = rows.iter().map(|r| r.key.as_str()).collect();
    let mut missed = BTreeSet::new();
    for (arc, reason) in misses {
        let (cell, which) = arc.split_once('/').expect("checked when parsed");
        let key = if which == "*" {
            format!("{name}:liberty:{cell}/{corner}/present")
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
    for key in keys.iter().filter(|k| k.starts_with("arc:") && **k != "arc:*") {
        if !missed.contains(*key) {
            faults.push(format!("{key} is on the pending list but was not missed"));
        }
    }
    if !faults.is_empty() {
        bail!("pending list:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rows(text: &str) -> Vec<Row> {
        parse_pending(text).unwrap()
    }

    #[test]
    fn clean_list_passes() {
        let list = rows("arc:*  an arc that misses\npart:sigma  not built yet\n");
        check_pending(&list, &[], "epav", "tt").unwrap();
    }

    #[test]
    fn gate_rows_fail() {
        for key in ["epav:reference", "epav:arcs:nokit_inv/tt", "gate:sigma-unseen"] {
            let list = rows(&format!("{key}  missed\n"));
            assert!(check_pending(&list, &[], "epav", "tt").is_err(), "{key}");
        }
        let list = rows("epav:liberty:nokit_inv/tt/present  not characterised\n");
        check_pending(&list, &[("nokit_inv/*".into(), "deck failed".into())], "epav", "tt").unwrap();
    }

    #[test]
    fn unlisted_miss_fails() {
        let misses = vec![("nokit_inv/A->Y".to_string(), "between-point error 1.2".to_string())];
        assert!(check_pending(&rows("arc:*  misses\n"), &misses, "epav", "tt").is_err());
        let listed = rows("arc:nokit_inv/A->Y  between-point error 1.2 of the bar\n");
        check_pending(&listed, &misses, "epav", "tt").unwrap();
        let no_error = rows("arc:nokit_inv/A->Y  does not work\n");
        assert!(check_pending(&no_error, &misses, "epav", "tt").is_err());
    }

    #[test]
    fn stale_arc_row_fails() {
        let list = rows("arc:nokit_inv/A->Y  between-point error 1.2 of the bar\n");
        assert!(check_pending(&list, &[], "epav", "tt").is_err());
    }

    #[test]
    fn garbled_input_fails() {
        assert!(parse_pending("part:sigma\n").is_err());
        assert!(parse_misses("nokit_inv A->Y failed\n").is_err());
        assert!(parse_misses("nokit_inv\tfailed\n").is_err());
    }
}
