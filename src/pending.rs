// Pending list rules

use anyhow::{bail, Result};

/// Parts of a row key that make it an accuracy gate, which may never stand open.
const ACCURACY: [&str; 5] = [":spec", ":arcs", ":reference", "_err_pct", "median"];

pub struct Row {
    pub key: String,
    pub reason: String,
}

/// Reads the rows of a pending list; a row without a three-word reason is an error.
pub fn rows(text: &str) -> Result<Vec<Row>> {
    let mut found = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = trimmed.split_once(char::is_whitespace).unwrap_or((trimmed, ""));
        if !key.contains(':') {
            bail!("line {}: {key} is not a NAME:ITEM key", index + 1);
        }
        if reason.split_whitespace().count() < 3 {
            bail!("line {}: {key} needs a reason of three words or more", index + 1);
        }
        found.push(Row { key: key.to_string(), reason: reason.trim().to_string() });
    }
    Ok(found)
}

/// Fails when an accuracy gate stands on the list.
pub fn check(text: &str) -> Result<Vec<Row>> {
    let found = rows(text)?;
    for row in &found {
        if let Some(mark) = ACCURACY.iter().find(|mark| row.key.contains(*mark)) {
            bail!("{} is an accuracy gate ({mark}) and may not stand on the pending list", row.key);
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn accuracy_rows_fail() {
        println!("pending: spec, arcs, reference and figure rows may not stand open");
        assert!(check("wedge-ibis:waveforms  not built yet here").is_ok());
        for key in ["ihp_sg13g2:spec:iv_err_pct", "sky130:arcs", "ihp_sg13g2:reference", "wedge-ibis:delay_err_pct", "x:kit_median"] {
            assert!(check(&format!("{key}  waits for a fix")).is_err(), "{key}");
        }
    }

    #[test]
    fn garbled_rows_fail() {
        println!("pending: a row without a key or a reason fails");
        assert!(rows("nokey  some reason here").is_err());
        assert!(rows("wedge-ibis:x  two words").is_err());
        assert_eq!(rows("# comment\n\nwedge-ibis:x  three words here").unwrap().len(), 1);
    }
}
