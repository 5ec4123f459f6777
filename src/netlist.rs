// Netlist copy with sense sources on the pad

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// A subcircuit: its name as written, ports and logical body lines (continuations joined).
#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub lines: Vec<String>,
}

pub fn parse(text: &str) -> Vec<Subckt> {
    // a + line continues the last line that is not a comment, as in ngspice
    let mut logical: Vec<String> = Vec::new();
    for raw in text.lines() {
        if let Some(more) = raw.trim_start().strip_prefix('+') {
            if let Some(last) = logical.iter_mut().rev().find(|line| !line.trim_start().starts_with('*')) {
                last.push(' ');
                last.push_str(more);
                continue;
            }
        }
        logical.push(raw.to_string());
    }
    let mut found = Vec::new();
    let mut open: Option<Subckt> = None;
    for line in logical {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let lower = first.to_ascii_lowercase();
        if lower == ".subckt" && words.len() >= 2 {
            let ports = words[2..].iter().take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:")).map(|word| word.to_string()).collect();
            open = Some(Subckt { name: words[1].to_string(), ports, lines: Vec::new() });
        } else if lower == ".ends" {
            if let Some(done) = open.take() {
                found.push(done);
            }
        } else if let Some(current) = open.as_mut() {
            if !first.starts_with('*') {
                current.lines.push(line.clone());
            }
        }
    }
    found
}

/// Node positions of an element line: every word after the name up to the model or
/// subcircuit name, for the element kinds that can touch a pad.
fn node_count(line: &str) -> usize {
    let words: Vec<&str> = line.split_whitespace().collect();
    let kind = words[0].chars().next().unwrap_or(' ').to_ascii_lowercase();
    match kind {
        'x' => words[1..].iter().take_while(|word| !word.contains('=')).count().saturating_sub(1),
        'm' | 't' | 'e' | 'g' | 's' => 4,
        'q' => 3,
        'r' | 'c' | 'l' | 'd' | 'v' | 'i' | 'b' | 'f' | 'h' | 'w' => 2,
        _ => 0,
    }
}

fn instance_name(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_string()
}

/// A sense source in the copy: its ngspice vector path below the instance of the top cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Sense {
    pub source: String,
    /// The structure it belongs to, or the rail role it returns to for other instances.
    pub part: String,
    /// +1 when its current flows from the pad into the part, -1 when it flows back out of a rail.
    pub sign: f64,
}

/// What the copy holds: the SPICE text of the copied subcircuits and their sense sources.
pub struct SensedCopy {
    pub cell: String,
    pub text: String,
    pub senses: Vec<Sense>,
}

fn find<'a>(subckts: &'a [Subckt], name: &str) -> Result<&'a Subckt> {
    subckts.iter().find(|subckt| subckt.name.eq_ignore_ascii_case(name)).ok_or_else(|| anyhow!("no subcircuit {name}"))
}

fn rewrite(line: &str, nodes: &[usize], net: &str, new_net: &str) -> String {
    let mut words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
    for &position in nodes {
        if words[position + 1].eq_ignore_ascii_case(net) {
            words[position + 1] = new_net.to_string();
        }
    }
    words.join(" ")
}

fn pad_positions(line: &str, net: &str) -> Vec<usize> {
    let words: Vec<&str> = line.split_whitespace().collect();
    (0..node_count(line)).filter(|&i| words.get(i + 1).is_some_and(|word| word.eq_ignore_ascii_case(net))).collect()
}

/// Copies `cell` so that every element touching `pad` passes its pad current through a 0 V
/// source. `structures` maps a part name to an instance path ("xa" or "xa.xb"); each subcircuit
/// on a path is copied under a new name, so other users of it keep the original. Every other
/// element touching the pad at the top level also gets a source on each port tied to a rail of
/// `rails` (net name to rail role), so its share can be given to the rail its current returns to.
pub fn sensed_copy(text: &str, cell: &str, pad: &str, structures: &[(String, String)], rails: &BTreeMap<String, String>) -> Result<SensedCopy> {
    let subckts = parse(text);
    let top = find(&subckts, cell)?;
    let mut copies: Vec<Subckt> = Vec::new();
    let mut senses = Vec::new();

    // follow each structure path below the top cell
    let mut top_lines = top.lines.clone();
    let mut on_path: Vec<String> = Vec::new();
    for (part, path) in structures {
        let steps: Vec<&str> = path.split('.').collect();
        let first = steps[0];
        if on_path.iter().any(|name| name.eq_ignore_ascii_case(first)) && steps.len() == 1 {
            bail!("instance {first} is named by two structures");
        }
        let index = top_lines
            .iter()
            .position(|line| instance_name(line).eq_ignore_ascii_case(first))
            .ok_or_else(|| anyhow!("structure {part}: instance path {path} is not in {cell} (no instance {first})"))?;
        let positions = pad_positions(&top_lines[index], pad);
        if positions.is_empty() {
            bail!("structure {part}: instance {first} of {cell} does not touch the pad net {pad}");
        }
        let name = instance_name(&top_lines[index]);
        if steps.len() == 1 {
            let new_net = format!("{pad}_{name}");
            top_lines[index] = rewrite(&top_lines[index], &positions, pad, &new_net);
            top_lines.push(format!("vsense_{name} {pad} {new_net} 0"));
            senses.push(Sense { source: format!("vsense_{name}"), part: part.clone(), sign: 1.0 });
        } else {
            // copy the subcircuits down the path, each under a new name
            let (sense, lines) = copy_path(&subckts, &mut copies, &top_lines[index], &steps[1..], pad, part)?;
            top_lines[index] = lines;
            senses.push(Sense { source: format!("{}.{}", name.to_ascii_lowercase(), sense), part: part.clone(), sign: 1.0 });
        }
        on_path.push(name);
    }

    // every other element on the pad: its pad port, and its ports on rails
    let mut extra = Vec::new();
    for line in top_lines.iter_mut() {
        let name = instance_name(line);
        if name.is_empty() || name.to_ascii_lowercase().starts_with("vsense_") || on_path.iter().any(|known| known.eq_ignore_ascii_case(&name)) {
            continue;
        }
        let positions = pad_positions(line, pad);
        if positions.is_empty() {
            continue;
        }
        let new_net = format!("{pad}_{name}");
        let mut rewritten = rewrite(line, &positions, pad, &new_net);
        extra.push(format!("vsense_{name} {pad} {new_net} 0"));
        senses.push(Sense { source: format!("vsense_{name}"), part: "other".into(), sign: 1.0 });
        let mut words: Vec<String> = rewritten.split_whitespace().map(str::to_string).collect();
        for position in 0..node_count(&rewritten) {
            let node = words[position + 1].clone();
            if let Some(role) = rails.get(&node.to_ascii_lowercase()) {
                let rail_net = format!("{node}_{name}_{position}");
                words[position + 1] = rail_net.clone();
                extra.push(format!("vsense_{name}_{position} {node} {rail_net} 0"));
                senses.push(Sense { source: format!("vsense_{name}_{position}"), part: role.clone(), sign: -1.0 });
            }
        }
        rewritten = words.join(" ");
        *line = rewritten;
    }
    top_lines.extend(extra);

    let copied_cell = format!("{}_sensed", top.name);
    let mut out = format!("* {cell} with sense sources on the pad, written by wedge-ibis\n");
    out.push_str(&format!(".subckt {copied_cell} {}\n", top.ports.join(" ")));
    for line in &top_lines {
        out.push_str(line);
        out.push('\n');
    }
    out.push_str(&format!(".ends {copied_cell}\n"));
    for copy in &copies {
        out.push_str(&format!(".subckt {} {}\n", copy.name, copy.ports.join(" ")));
        for line in &copy.lines {
            out.push_str(line);
            out.push('\n');
        }
        out.push_str(&format!(".ends {}\n", copy.name));
    }
    Ok(SensedCopy { cell: copied_cell, text: out, senses })
}

/// Copies the subcircuit of `instance` and the ones below it along `steps`, with the sense source on
/// the last instance's pad net. Returns the sense source's path below `instance` and the rewritten
/// instance line.
fn copy_path(subckts: &[Subckt], copies: &mut Vec<Subckt>, instance: &str, steps: &[&str], net: &str, part: &str) -> Result<(String, String)> {
    let words: Vec<&str> = instance.split_whitespace().collect();
    let count = node_count(instance);
    let model = words[count + 1];
    // a second path through the same instance works on the copy the first one made
    let existing = copies.iter().position(|copy| copy.name.eq_ignore_ascii_case(model));
    let mut copy = match existing {
        Some(index) => copies[index].clone(),
        None => {
            let original = find(subckts, model)?;
            let mut copy = original.clone();
            copy.name = format!("{}_sensed{}", original.name, copies.len());
            copy
        }
    };
    let inner: Vec<String> = pad_positions(instance, net).iter().map(|&p| copy.ports[p].clone()).collect();
    if inner.is_empty() {
        bail!("structure {part}: {} does not touch the pad", words[0]);
    }
    let step = steps[0];
    let index = copy
        .lines
        .iter()
        .position(|line| instance_name(line).eq_ignore_ascii_case(step))
        .ok_or_else(|| anyhow!("structure {part}: no instance {step} in {}", model))?;
    let inner_net = inner
        .iter()
        .find(|net| !pad_positions(&copy.lines[index], net).is_empty())
        .ok_or_else(|| anyhow!("structure {part}: instance {step} of {model} does not touch the pad"))?
        .clone();
    let inner_positions = pad_positions(&copy.lines[index], &inner_net);
    let name = instance_name(&copy.lines[index]);
    let sense = if steps.len() == 1 {
        let new_net = format!("{inner_net}_{name}");
        copy.lines[index] = rewrite(&copy.lines[index], &inner_positions, &inner_net, &new_net);
        copy.lines.push(format!("vsense_{name} {inner_net} {new_net} 0"));
        format!("vsense_{name}")
    } else {
        let (below, line) = copy_path(subckts, copies, &copy.lines[index].clone(), &steps[1..], &inner_net, part)?;
        copy.lines[index] = line;
        format!("{}.{below}", name.to_ascii_lowercase())
    };
    let mut new_words: Vec<String> = words.iter().map(|word| word.to_string()).collect();
    new_words[count + 1] = copy.name.clone();
    match copies.iter().position(|known| known.name == copy.name) {
        Some(at) => copies[at] = copy,
        None => copies.push(copy),
    }
    Ok((sense, new_words.join(" ")))
}
