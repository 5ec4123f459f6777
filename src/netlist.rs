// Netlist copy with sense sources on the pad

use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, BTreeSet};

/// A subcircuit: its name as written, ports and logical body lines (continuations joined).
#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub lines: Vec<String>,
}

/// Lines with their + continuations joined.
fn logical_lines(text: &str) -> Vec<String> {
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
    logical
}

pub fn parse(text: &str) -> Vec<Subckt> {
    let logical = logical_lines(text);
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

/// Passes the ports of `line` on each of `nets` through a 0 V source, named vsense_NAME for the
/// first net it touches and vsense_NAME_POSITION for any further one. Returns the new line, the
/// source lines and the source names, none where the line touches none of the nets.
fn sense_nets(line: &str, nets: &[String]) -> (String, Vec<String>, Vec<String>) {
    let name = instance_name(line);
    let base = sense_name(&name);
    let mut rewritten = line.to_string();
    let (mut sources, mut names) = (Vec::new(), Vec::new());
    for net in nets {
        let positions = pad_positions(&rewritten, net);
        let Some(&first) = positions.first() else { continue };
        let source = if names.is_empty() { base.clone() } else { format!("{base}_{first}") };
        let new_net = format!("{net}_{name}");
        rewritten = rewrite(&rewritten, &positions, net, &new_net);
        sources.push(format!("{source} {net} {new_net} 0"));
        names.push(source);
    }
    (rewritten, sources, names)
}

/// Name of an element's sense source. Characters such as < and [ in an element name would end the
/// vector name in ngspice's expressions, so they become _.
fn sense_name(element: &str) -> String {
    let plain: String = element.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
    format!("vsense_{plain}")
}

/// Nets of the .global lines, in lower case.
fn global_nets(text: &str) -> BTreeSet<String> {
    let mut found = BTreeSet::new();
    for line in logical_lines(text) {
        let mut words = line.split_whitespace();
        if words.next().is_some_and(|first| first.eq_ignore_ascii_case(".global")) {
            found.extend(words.map(str::to_ascii_lowercase));
        }
    }
    found
}

/// The nets that the current of an element inside a copy can return through.
struct Returns<'a> {
    rails: &'a BTreeMap<String, String>,
    globals: BTreeSet<String>,
    tied: &'a BTreeMap<String, String>,
}

impl Returns<'_> {
    fn is_global(&self, net: &str) -> bool {
        net.ends_with('!') || self.globals.contains(&net.to_ascii_lowercase())
    }

    /// Rail role of a top-cell or global net, none for a net on no rail.
    fn role(&self, element: &str, net: &str) -> Result<Option<String>> {
        let key = net.to_ascii_lowercase();
        if let Some(role) = self.tied.get(&key).or_else(|| self.rails.get(&key)) {
            return Ok(Some(role.clone()));
        }
        if self.is_global(net) {
            bail!("element {element} has a port on the global net {net}, which the pad description does not tie to a rail, so the rail its current returns to is ambiguous");
        }
        Ok(None)
    }
}

/// A subcircuit copied for a structure path.
struct Copied {
    subckt: Subckt,
    /// ngspice path of its instance below the top cell, in lower case.
    path: String,
    /// Its ports on the pad.
    pad_nets: Vec<String>,
    /// The top-cell or global net that each port reaches, where it reaches one.
    reach: Vec<Option<String>>,
    /// Its instances on a structure path.
    on_path: Vec<String>,
}

/// Copies `cell` so that every element touching `pad` passes its pad current through a 0 V
/// source. `structures` maps a part name to an instance path ("xa" or "xa.xb"); each subcircuit
/// on a path is copied under a new name, so other users of it keep the original. Every other
/// element touching the pad, at the top level or inside a copy, also gets a source on each port
/// tied to a rail of `rails` (net name to rail role), so its share can be given to the rail its
/// current returns to. Inside a copy a port on a global net takes the role that `tied` (global
/// net to rail role) gives it, and an untied global net is an error.
pub fn sensed_copy(
    text: &str,
    cell: &str,
    pad: &str,
    structures: &[(String, String)],
    rails: &BTreeMap<String, String>,
    tied: &BTreeMap<String, String>,
) -> Result<SensedCopy> {
    let subckts = parse(text);
    let top = find(&subckts, cell)?;
    let returns = Returns { rails, globals: global_nets(text), tied };
    let mut copies: Vec<Copied> = Vec::new();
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
            let source = sense_name(&name);
            top_lines.push(format!("{source} {pad} {new_net} 0"));
            senses.push(Sense { source, part: part.clone(), sign: 1.0 });
        } else {
            // copy the subcircuits down the path, each under a new name
            let (below, line) = copy_path(&subckts, &returns, &mut copies, None, &top_lines[index], &steps[1..], &[pad.to_string()], part)?;
            top_lines[index] = line;
            for sense in below {
                senses.push(Sense { source: format!("{}.{sense}", name.to_ascii_lowercase()), part: part.clone(), sign: 1.0 });
            }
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
        let source = sense_name(&name);
        extra.push(format!("{source} {pad} {new_net} 0"));
        senses.push(Sense { source: source.clone(), part: "other".into(), sign: 1.0 });
        let mut words: Vec<String> = rewritten.split_whitespace().map(str::to_string).collect();
        for position in 0..node_count(&rewritten) {
            let node = words[position + 1].clone();
            if let Some(role) = rails.get(&node.to_ascii_lowercase()) {
                let rail_net = format!("{node}_{name}_{position}");
                words[position + 1] = rail_net.clone();
                extra.push(format!("{source}_{position} {node} {rail_net} 0"));
                senses.push(Sense { source: format!("{source}_{position}"), part: role.clone(), sign: -1.0 });
            }
        }
        rewritten = words.join(" ");
        *line = rewritten;
    }
    top_lines.extend(extra);

    // every other element on a pad net inside the copies, and its ports that reach a rail
    for Copied { subckt, path, pad_nets, reach, on_path } in copies.iter_mut() {
        let mut extra = Vec::new();
        for line in subckt.lines.iter_mut() {
            let name = instance_name(line);
            if name.is_empty() || name.to_ascii_lowercase().starts_with("vsense_") || on_path.iter().any(|known| known.eq_ignore_ascii_case(&name)) {
                continue;
            }
            let (rewritten, sources, names) = sense_nets(line, pad_nets);
            if names.is_empty() {
                continue;
            }
            extra.extend(sources);
            for source in names {
                senses.push(Sense { source: format!("{path}.{source}"), part: "other".into(), sign: 1.0 });
            }
            let mut words: Vec<String> = rewritten.split_whitespace().map(str::to_string).collect();
            for position in 0..node_count(&rewritten) {
                let node = words[position + 1].clone();
                let reached = if returns.is_global(&node) {
                    Some(node.clone())
                } else {
                    subckt.ports.iter().position(|port| port.eq_ignore_ascii_case(&node)).and_then(|at| reach[at].clone())
                };
                let Some(reached) = reached else { continue };
                let Some(role) = returns.role(&format!("{path}.{name}"), &reached)? else { continue };
                let rail_net = format!("{node}_{name}_{position}");
                words[position + 1] = rail_net.clone();
                let source = sense_name(&name);
                extra.push(format!("{source}_{position} {node} {rail_net} 0"));
                senses.push(Sense { source: format!("{path}.{source}_{position}"), part: role, sign: -1.0 });
            }
            *line = words.join(" ");
        }
        subckt.lines.extend(extra);
    }

    let copied_cell = format!("{}_sensed", top.name);
    let mut out = format!("* {cell} with sense sources on the pad, written by wedge-ibis\n");
    out.push_str(&format!(".subckt {copied_cell} {}\n", top.ports.join(" ")));
    for line in &top_lines {
        out.push_str(line);
        out.push('\n');
    }
    out.push_str(&format!(".ends {copied_cell}\n"));
    for copy in copies.iter().map(|copy| &copy.subckt) {
        out.push_str(&format!(".subckt {} {}\n", copy.name, copy.ports.join(" ")));
        for line in &copy.lines {
            out.push_str(line);
            out.push('\n');
        }
        out.push_str(&format!(".ends {}\n", copy.name));
    }
    Ok(SensedCopy { cell: copied_cell, text: out, senses })
}

/// Copies the subcircuit of `instance` and the ones below it along `steps`, with the sense sources
/// on the last instance's pad nets. `nets` are the pad nets around `instance`, and `outer` is the
/// copy that holds it, none for the top cell. Returns the sense sources' paths below `instance`
/// and the rewritten instance line.
#[allow(clippy::too_many_arguments)]
fn copy_path(
    subckts: &[Subckt],
    returns: &Returns,
    copies: &mut Vec<Copied>,
    outer: Option<usize>,
    instance: &str,
    steps: &[&str],
    nets: &[String],
    part: &str,
) -> Result<(Vec<String>, String)> {
    let words: Vec<&str> = instance.split_whitespace().collect();
    let count = node_count(instance);
    let model = words[count + 1];
    let instance_path = match outer {
        None => words[0].to_ascii_lowercase(),
        Some(at) => format!("{}.{}", copies[at].path, words[0].to_ascii_lowercase()),
    };

    // a second path through the same instance works on the copy the first one made
    let at = match copies.iter().position(|copy| copy.subckt.name.eq_ignore_ascii_case(model)) {
        Some(at) => at,
        None => {
            let mut subckt = find(subckts, model)?.clone();
            subckt.name = format!("{}_sensed{}", subckt.name, copies.len());

            // find its pad ports and the nets its ports reach
            let mut pad_nets: Vec<String> = Vec::new();
            let mut reach = Vec::new();
            for (port, node) in subckt.ports.iter().zip(&words[1..=count]) {
                if nets.iter().any(|net| net.eq_ignore_ascii_case(node)) && !pad_nets.iter().any(|known| known.eq_ignore_ascii_case(port)) {
                    pad_nets.push(port.clone());
                }
                reach.push(match outer {
                    None => Some(node.to_string()),
                    Some(_) if returns.is_global(node) => Some(node.to_string()),
                    Some(at) => copies[at].subckt.ports.iter().position(|known| known.eq_ignore_ascii_case(node)).and_then(|position| copies[at].reach[position].clone()),
                });
            }
            copies.push(Copied { subckt, path: instance_path, pad_nets, reach, on_path: Vec::new() });
            copies.len() - 1
        }
    };
    if copies[at].pad_nets.is_empty() {
        bail!("structure {part}: {} does not touch the pad", words[0]);
    }

    let step = steps[0];
    let index = copies[at]
        .subckt
        .lines
        .iter()
        .position(|line| instance_name(line).eq_ignore_ascii_case(step))
        .ok_or_else(|| anyhow!("structure {part}: no instance {step} in {}", model))?;
    let line = copies[at].subckt.lines[index].clone();
    let pad_nets = copies[at].pad_nets.clone();
    if pad_nets.iter().all(|net| pad_positions(&line, net).is_empty()) {
        bail!("structure {part}: instance {step} of {model} does not touch the pad");
    }
    let name = instance_name(&line);
    copies[at].on_path.push(name.clone());
    let senses = if steps.len() == 1 {
        let (rewritten, sources, names) = sense_nets(&line, &pad_nets);
        copies[at].subckt.lines[index] = rewritten;
        copies[at].subckt.lines.extend(sources);
        names
    } else {
        let (below, rewritten) = copy_path(subckts, returns, copies, Some(at), &line, &steps[1..], &pad_nets, part)?;
        copies[at].subckt.lines[index] = rewritten;
        below.iter().map(|sense| format!("{}.{sense}", name.to_ascii_lowercase())).collect()
    };
    let mut new_words: Vec<String> = words.iter().map(|word| word.to_string()).collect();
    new_words[count + 1] = copies[at].subckt.name.clone();
    Ok((senses, new_words.join(" ")))
}
