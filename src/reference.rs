// Kit drive strength study

use anyhow::{anyhow, bail, Result};

/// Sink and source current (A) of one cell at each of the study's corners.
#[derive(Debug, Clone, PartialEq)]
pub struct StudyCurrents {
    pub corners: Vec<String>,
    pub sink: Vec<f64>,
    pub source: Vec<f64>,
}

/// The words of an HTML page's text, with tags, scripts and styles left out.
pub fn words(html: &str) -> Vec<String> {
    let mut text = String::with_capacity(html.len());
    let mut rest = html;
    while let Some(open) = rest.find('<') {
        text.push_str(&rest[..open]);
        text.push(' ');
        let tail = &rest[open..];
        let lower: String = tail.chars().take(8).collect::<String>().to_ascii_lowercase();
        let close_tag = if lower.starts_with("<script") { Some("</script>") } else if lower.starts_with("<style") { Some("</style>") } else { None };
        rest = match close_tag.and_then(|tag| tail.to_ascii_lowercase().find(tag).map(|at| at + tag.len())) {
            Some(end) => &tail[end..],
            None => match tail.find('>') {
                Some(end) => &tail[end + 1..],
                None => "",
            },
        };
    }
    text.push_str(rest);
    text.replace("&para;", " ¶ ").replace("&#182;", " ¶ ").replace("&amp;", "&").split_whitespace().map(str::to_string).collect()
}

/// One table: the heading's words, then corner names, then rows of a cell name and
/// `value mA` pairs.
fn table(words: &[String], heading: &str, cell: &str) -> Result<(Vec<String>, Vec<f64>)> {
    let start = words
        .windows(3)
        .position(|w| w[0] == heading && w[1] == "current" && w[2] == "¶")
        .ok_or_else(|| anyhow!("the study has no '{heading} current' table"))?
        + 3;
    let corners: Vec<String> = words[start..].iter().take_while(|word| !word.starts_with("sg13g2_")).cloned().collect();
    if corners.is_empty() {
        bail!("the '{heading} current' table names no corner");
    }
    let end = words[start..].windows(3).position(|w| w[1] == "current" && w[2] == "¶").map_or(words.len(), |at| start + at);
    let row = words[start..end].iter().position(|word| word == cell).ok_or_else(|| anyhow!("the '{heading} current' table has no row {cell}"))? + start;
    let mut values = Vec::new();
    for (index, pair) in words[row + 1..].chunks(2).take(corners.len()).enumerate() {
        if pair.len() != 2 || pair[1] != "mA" {
            bail!("the '{heading} current' row {cell} has no value in mA for {}", corners[index]);
        }
        let value: f64 = pair[0].parse().map_err(|_| anyhow!("the '{heading} current' row {cell} holds {:?}", pair[0]))?;
        values.push(value * 1e-3);
    }
    if values.len() != corners.len() {
        bail!("the '{heading} current' row {cell} has {} values for {} corners", values.len(), corners.len());
    }
    Ok((corners, values))
}

pub fn study_currents(html: &str, cell: &str) -> Result<StudyCurrents> {
    let words = words(html);
    let (corners, sink) = table(&words, "Sink", cell)?;
    let (source_corners, source) = table(&words, "Source", cell)?;
    if source_corners != corners {
        bail!("the sink and source tables name different corners");
    }
    Ok(StudyCurrents { corners, sink, source })
}

impl StudyCurrents {
    pub fn at(&self, corner: &str) -> Result<(f64, f64)> {
        let index = self.corners.iter().position(|name| name == corner).ok_or_else(|| anyhow!("the study has no corner {corner}"))?;
        Ok((self.sink[index], self.source[index]))
    }
}
