// sky130A kit and its netlist for the combined models

use super::Corner;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const MANUFACTURER: &str = "SkyWater (sky130A open PDK)";

pub const MODEL_NOTES: &[&str] = &[
    "Device models: libs.tech/combined, with the one esd_nfet_g5v0d10v5",
    "of w = 5.4 um, l = 0.6 um built from the kit's libs.ref bin, which",
    "the combined models do not cover.",
];

pub const RES_CORNERS: &[&str] = &["typ"];

/// The combined models at one column's process: the cards of the process's section of
/// sky130.lib.spice, with each included file by its whole path. With ngspice-45, an operating
/// point of the GPIO at ss took 8 s longer through one `.lib` line of this file than through
/// these cards.
pub fn model_lines(root: &Path, corner: &Corner) -> Result<Vec<String>> {
    let path = root.join("sky130A/libs.tech/combined/sky130.lib.spice");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    section_cards(&text, path.parent().unwrap(), &corner.process).map_err(|error| anyhow!("{}: {error}", path.display()))
}

/// The .param and .include cards of one section of a .lib file, includes by whole path.
pub fn section_cards(text: &str, folder: &Path, section: &str) -> Result<Vec<String>> {
    let mut cards = Vec::new();
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();
        if !inside {
            inside = keyword == ".lib" && words.len() == 2 && words[1] == section;
            continue;
        }
        match keyword.as_str() {
            "" => {}
            word if word.starts_with('*') => {}
            ".endl" => return Ok(cards),
            ".param" => cards.push(line.trim().to_string()),
            ".include" | ".inc" if words.len() == 2 => {
                let file = words[1].trim_matches(|c| c == '"' || c == '\'');
                cards.push(format!(".include \"{}\"", folder.join(file).display()));
            }
            _ => bail!("line {}: section {section} holds {line:?}, which is not a .param or .include card", number + 1),
        }
    }
    if inside {
        bail!("section {section} has no .endl");
    }
    bail!("no section {section}")
}

/// The kit's hsa mode solves every DC sweep point from scratch, many times the time of spe,
/// which reads the same models to the same values.
pub fn environment(root: &Path) -> Result<Vec<(String, String)>> {
    let init = std::env::temp_dir().join("wedge-ibis-sky130A");
    std::fs::create_dir_all(&init)?;
    std::fs::write(init.join(".spiceinit"), "set ngbehavior=spe\nset ng_nomodcheck\nset num_threads=1\n")?;
    Ok(vec![
        ("PDK_ROOT".into(), root.display().to_string()),
        ("PDK".into(), "sky130A".into()),
        ("SPICE_USERINIT_DIR".into(), init.display().to_string()),
    ])
}

/// The netlist of one column for the combined models, written under build/netlists/COLUMN/.
pub fn column_netlist(root: &Path, netlist: &Path, cell: &str, corner: &Corner, build: &Path) -> Result<PathBuf> {
    let sources = Sources::new(root, netlist, &corner.process);
    let text = generate(&sources, cell, &corner.process)?;
    let path = build.join("netlists").join(&corner.column).join(format!("{cell}.spice"));
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text)?;
    Ok(path.canonicalize()?)
}

pub const DEVICE: &str = "sky130_fd_pr__esd_nfet_g5v0d10v5";

/// The kit files that the generated netlist is made from.
pub struct Sources {
    pub netlist: PathBuf,
    pub combined_bins: PathBuf,
    pub kit_bins: PathBuf,
    pub corner: PathBuf,
    pub invariant: PathBuf,
}

impl Sources {
    pub fn new(root: &Path, netlist: &Path, process: &str) -> Sources {
        let kit = root.join("sky130A");
        Sources {
            netlist: netlist.to_path_buf(),
            combined_bins: kit.join("libs.tech/combined/continuous/models_fet.spice"),
            kit_bins: kit.join(format!("libs.ref/sky130_fd_pr/spice/{DEVICE}.pm3.spice")),
            corner: kit.join(format!("libs.ref/sky130_fd_pr/spice/{DEVICE}__{process}.corner.spice")),
            invariant: kit.join("libs.tech/ngspice/parameters/invariant.spice"),
        }
    }
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("missing kit file {}", path.display()))
}

/// A SPICE number with an optional scale suffix.
pub fn number(text: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let value: f64 = digits.parse().map_err(|_| anyhow!("not a number: {text}"))?;
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some(_) => 1.0,
        }
    };
    Ok(value * scale)
}

/// Logical lines with the index of their first physical line.
fn logical(text: &str) -> Vec<(usize, String)> {
    let mut found: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        if let Some(more) = raw.strip_prefix('+') {
            if let Some(last) = found.last_mut() {
                last.1.push(' ');
                last.1.push_str(more.trim());
                continue;
            }
        }
        found.push((index, raw.trim().to_string()));
    }
    found
}

struct Instance {
    cell: String,
    name: String,
    model: String,
    params: BTreeMap<String, String>,
    line: usize,
}

fn instances(text: &str) -> BTreeMap<String, Vec<Instance>> {
    let mut cells: BTreeMap<String, Vec<Instance>> = BTreeMap::new();
    let mut current: Option<String> = None;
    for (line, statement) in logical(text) {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.starts_with('*') {
            continue;
        }
        match first.to_ascii_lowercase().as_str() {
            ".subckt" if words.len() > 1 => {
                current = Some(words[1].to_string());
                cells.entry(words[1].to_string()).or_default();
            }
            ".ends" => current = None,
            _ if first.starts_with(['x', 'X']) => {
                if let Some(cell) = &current {
                    let nodes: Vec<&str> = words[1..].iter().copied().filter(|word| !word.contains('=')).collect();
                    let params = words[1..]
                        .iter()
                        .filter_map(|word| word.split_once('='))
                        .map(|(key, value)| (key.to_ascii_lowercase(), value.to_string()))
                        .collect();
                    let model = nodes.last().copied().unwrap_or("").to_string();
                    cells.get_mut(cell).unwrap().push(Instance { cell: cell.clone(), name: first.to_string(), model, params, line });
                }
            }
            _ => {}
        }
    }
    cells
}

/// Cells used below `top`, each once.
fn used_cells(cells: &BTreeMap<String, Vec<Instance>>, top: &str) -> Vec<String> {
    let mut seen: Vec<String> = Vec::new();
    let mut stack = vec![top.to_string()];
    while let Some(cell) = stack.pop() {
        if seen.contains(&cell) {
            continue;
        }
        if let Some(list) = cells.get(&cell) {
            stack.extend(list.iter().filter(|instance| cells.contains_key(&instance.model)).map(|instance| instance.model.clone()));
        }
        seen.push(cell);
    }
    seen
}

/// Bins of a binned model: name, limits and the lines of its .model card.
struct Bin {
    name: String,
    l: (f64, f64),
    w: (f64, f64),
    first: usize,
    lines: Vec<String>,
}

fn bins(text: &str, base: &str) -> Result<Vec<Bin>> {
    let lines: Vec<&str> = text.lines().collect();
    let mut found = Vec::new();
    let prefix = format!(".model {}.", base).to_ascii_lowercase();
    for (index, line) in lines.iter().enumerate() {
        if !line.to_ascii_lowercase().starts_with(&prefix) {
            continue;
        }
        let mut end = index + 1;
        while end < lines.len() && (lines[end].starts_with('+') || lines[end].starts_with('*') || lines[end].trim().is_empty()) {
            end += 1;
        }
        let body: String = lines[index + 1..end].iter().filter(|l| l.starts_with('+')).map(|l| &l[1..]).collect::<Vec<_>>().join(" ");
        let mut limits = BTreeMap::new();
        let words: Vec<&str> = body.split(|c: char| c.is_whitespace() || c == '=').filter(|w| !w.is_empty()).collect();
        for pair in words.windows(2) {
            let key = pair[0].to_ascii_lowercase();
            if ["lmin", "lmax", "wmin", "wmax"].contains(&key.as_str()) {
                limits.insert(key, number(pair[1])?);
            }
        }
        let get = |key: &str| limits.get(key).copied().ok_or_else(|| anyhow!("bin at line {} has no {key}", index + 1));
        let name = line.split_whitespace().nth(1).unwrap_or("").to_string();
        found.push(Bin { name, l: (get("lmin")?, get("lmax")?), w: (get("wmin")?, get("wmax")?), first: index, lines: lines[index..end].iter().map(|l| l.to_string()).collect() });
    }
    Ok(found)
}

fn covering(bins: &[Bin], width: f64, length: f64) -> Option<&Bin> {
    bins.iter().find(|bin| bin.l.0 <= length && length <= bin.l.1 && bin.w.0 <= width && width <= bin.w.1)
}

/// `name = value` lines of a parameter file (`+ name = value`), with their line numbers.
fn parameters(text: &str) -> BTreeMap<String, (String, usize)> {
    let mut table = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let Some(rest) = line.strip_prefix('+') else { continue };
        if let Some((name, value)) = rest.split_once('=') {
            let name = name.trim();
            let value = value.split_whitespace().next().unwrap_or("");
            if !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && !value.is_empty() {
                table.insert(name.to_string(), (value.to_string(), index + 1));
            }
        }
    }
    table
}

fn file_name(path: &Path) -> String {
    path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default()
}

/// The kit netlist with the one instance of DEVICE that the combined models cannot bin pointed
/// at a subcircuit built from the kit's own bin with the corner's parameters.
pub fn generate(sources: &Sources, cell: &str, process: &str) -> Result<String> {
    let netlist = read(&sources.netlist)?;
    let combined = bins(&read(&sources.combined_bins)?, &format!("{DEVICE}_model"))?;
    let kit_text = read(&sources.kit_bins)?;
    let kit = bins(&kit_text, &format!("{DEVICE}__model"))?;
    let corner = parameters(&read(&sources.corner)?);
    let invariant = parameters(&read(&sources.invariant)?);

    // the instance lines outside every combined bin
    let cells = instances(&netlist);
    if !cells.contains_key(cell) {
        bail!("{} has no subcircuit {cell}", sources.netlist.display());
    }
    let mut outside: Vec<&Instance> = Vec::new();
    for used in used_cells(&cells, cell) {
        for instance in cells.get(&used).into_iter().flatten() {
            if !instance.model.eq_ignore_ascii_case(DEVICE) {
                continue;
            }
            let width = number(instance.params.get("w").map_or("0", String::as_str))? * 1e-6;
            let length = number(instance.params.get("l").map_or("1", String::as_str))? * 1e-6;
            if covering(&combined, width, length).is_none() {
                outside.push(instance);
            }
        }
    }
    if outside.len() != 1 {
        bail!("expected one {DEVICE} instance outside the combined bins under {cell}, found {}", outside.len());
    }
    let target = outside[0];
    let width = number(&target.params["w"])? * 1e-6;
    let length = number(&target.params["l"])? * 1e-6;
    let bin = covering(&kit, width, length).ok_or_else(|| anyhow!("no bin in {} for w = {width:e} m, l = {length:e} m", sources.kit_bins.display()))?;

    // every parameter the bin names, from the corner file or invariant.spice
    let text = bin.lines.join("\n");
    let mut needed: Vec<String> = Vec::new();
    let prefix = format!("{DEVICE}__");
    for expression in text.split('{').skip(1).filter_map(|part| part.split('}').next()) {
        for word in expression.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')) {
            if word.starts_with(&prefix) && !needed.iter().any(|known| known == word) {
                needed.push(word.to_string());
            }
        }
    }
    needed.sort();
    let mut resolved: Vec<(String, String, String)> = Vec::new();
    let mut pending = needed.clone();
    while let Some(name) = pending.pop() {
        if resolved.iter().any(|(known, _, _)| *known == name) {
            continue;
        }
        let (value, source) = if let Some((value, line)) = corner.get(&name) {
            (value.clone(), format!("{}:{line}", file_name(&sources.corner)))
        } else if let Some((value, line)) = invariant.get(&name) {
            (value.clone(), format!("{}:{line}", file_name(&sources.invariant)))
        } else {
            bail!("bin parameter {name} of {} resolves in neither {} nor {}", bin.name, sources.corner.display(), sources.invariant.display());
        };
        if value.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') && value.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            pending.push(value.clone());
        }
        resolved.push((name, value, source));
    }
    // by name, and a name another value refers to first
    let referred: Vec<String> = resolved.iter().map(|(_, value, _)| value.clone()).collect();
    resolved.sort_by(|a, b| a.0.cmp(&b.0));
    resolved.sort_by_key(|(name, _, _)| if referred.contains(name) { 0 } else { 1 });

    // replacement subcircuit
    let local = format!("wedge_esd_nfet_g5v0d10v5_w{}_l{}", target.params["w"].replace('.', "p"), target.params["l"].replace('.', "p"));
    let kit_lines: Vec<&str> = kit_text.lines().collect();
    let header = kit_lines.iter().position(|line| line.to_ascii_lowercase().starts_with(".subckt")).ok_or_else(|| anyhow!("{} has no .subckt", sources.kit_bins.display()))?;
    let param_line = kit_lines[header..].iter().find(|line| line.to_ascii_lowercase().starts_with(".param")).ok_or_else(|| anyhow!("{} has no .param", sources.kit_bins.display()))?;
    let device_line = kit_lines[header..].iter().find(|line| line.to_ascii_lowercase().starts_with('m')).ok_or_else(|| anyhow!("{} has no device line", sources.kit_bins.display()))?;
    let suffix = bin.name.rsplit('.').next().unwrap_or("");
    let mut block = vec![
        String::new(),
        format!("* {DEVICE} bin {} with its {process} corner parameters, for {} {}", bin.name, target.cell, target.name),
        format!(".subckt {local} d g s b"),
        param_line.to_string(),
        ".param".to_string(),
    ];
    block.extend(resolved.iter().map(|(name, value, _)| format!("+ {name} = {value}")));
    block.push(device_line.replace(&format!("{DEVICE}__model"), &format!("{local}__model")));
    block.push(bin.lines[0].replace(&bin.name, &format!("{local}__model.{suffix}")));
    block.extend(bin.lines[1..].iter().filter(|line| !line.trim().is_empty()).cloned());
    block.push(format!(".ends {local}"));

    // the kit netlist with the one instance line changed
    let mut lines: Vec<String> = netlist.lines().map(str::to_string).collect();
    let first = target.line;
    let padded = format!(" {DEVICE} ");
    if !lines[first].contains(&padded) {
        bail!("line {} of {} does not name {DEVICE}", first + 1, sources.netlist.display());
    }
    lines[first] = lines[first].replace(&padded, &format!(" {local} "));
    let mut out = vec![
        format!("* {cell} for libs.tech/combined at process {process}, written by wedge-ibis from kit files; do not edit"),
        format!("* netlist {} with line {} ({} {}) pointed at {local}", sources.netlist.display(), first + 1, target.cell, target.name),
        format!("* bin {} line {} ({})", sources.kit_bins.display(), bin.first + 1, bin.name),
        format!("* parameters {} and {}", sources.corner.display(), sources.invariant.display()),
    ];
    out.extend(resolved.iter().map(|(name, value, source)| format!("*   {name} = {value}  ({source})")));
    out.extend(lines);
    out.extend(block);
    Ok(out.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_io__top_gpiov2";

    fn sources(process: &str) -> Sources {
        let root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        let netlist = root.join("sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice");
        Sources::new(&root, &netlist, process)
    }

    #[test]
    fn one_instance_is_the_only_change() {
        println!("sky130: the generated netlist differs from the kit's in one instance line, at tt, ss and ff");
        for process in ["tt", "ss", "ff"] {
            let source = sources(process);
            let kit = std::fs::read_to_string(&source.netlist).unwrap();
            let made = generate(&source, CELL, process).unwrap();
            let kit_lines: Vec<&str> = kit.lines().collect();
            let made_lines: Vec<&str> = made.lines().collect();
            let offset = (0..made_lines.len()).find(|&at| made_lines[at..].starts_with(&kit_lines[..5])).expect("the kit netlist is not in the generated one");
            let body = &made_lines[offset..offset + kit_lines.len()];
            let changed: Vec<usize> = (0..kit_lines.len()).filter(|&i| kit_lines[i] != body[i]).collect();
            assert_eq!(changed.len(), 1, "{process}: {changed:?}");
            let line = changed[0];
            assert_eq!(kit_lines[line].replace(DEVICE, "X"), body[line].replace("wedge_esd_nfet_g5v0d10v5_w5p4_l0p6", "X"));
            let tail = made_lines[offset + kit_lines.len()..].join("\n");
            assert!(tail.contains(".subckt wedge_esd_nfet_g5v0d10v5_w5p4_l0p6 d g s b") && tail.contains(".ends wedge_esd_nfet_g5v0d10v5_w5p4_l0p6"));
            assert!(made.starts_with(&format!("* {CELL} for libs.tech/combined at process {process}")));
        }
    }

    #[test]
    fn missing_kit_file_is_an_error() {
        println!("sky130: a missing kit file is an error naming it");
        let mut source = sources("tt");
        source.corner = PathBuf::from("/nonexistent/nokit.corner.spice");
        let error = generate(&source, CELL, "tt").unwrap_err().to_string();
        assert!(error.contains("/nonexistent/nokit.corner.spice"), "{error}");
    }

    #[test]
    fn unresolved_bin_parameter_is_an_error() {
        println!("sky130: a bin parameter that neither the corner file nor invariant.spice defines is an error naming it");
        let source = sources("tt");
        let folder = std::env::temp_dir().join(format!("wedge-ibis-sky130-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let corner = std::fs::read_to_string(&source.corner).unwrap();
        let name = format!("{DEVICE}__k2_diff_10");
        let cut: String = corner.lines().filter(|line| !line.contains(&name)).map(|line| format!("{line}\n")).collect();
        let path = folder.join("cut.corner.spice");
        std::fs::write(&path, cut).unwrap();
        let broken = Sources { corner: path, ..sources("tt") };
        let error = generate(&broken, CELL, "tt").unwrap_err().to_string();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(error.contains(&name), "{error}");
    }

    #[test]
    fn spice_numbers() {
        println!("sky130: SPICE numbers with scale suffixes");
        assert_eq!(number("5.4").unwrap(), 5.4);
        assert!((number("0.6u").unwrap() - 0.6e-6).abs() < 1e-18);
        assert!((number("2meg").unwrap() - 2e6).abs() < 1e-6);
        assert!(number("abc").is_err());
    }

    const LIB: &str = "* models\n.lib tt_mm\n.param a=2\n.endl tt_mm\n\n.lib tt\n.param MC_MM_SWITCH=0\n* comment\n\n.include continuous/models_fet.spice\n.inc \"corners/tt.spice\"\n.endl tt\n.lib ss\n.param b=1\n.endl ss\n";

    #[test]
    fn section_cards_by_whole_path() {
        println!("sky130: one .lib section's cards with included files by whole path, and no card of another section");
        let cards = section_cards(LIB, Path::new("/kit/combined"), "tt").unwrap();
        assert_eq!(cards, [".param MC_MM_SWITCH=0", ".include \"/kit/combined/continuous/models_fet.spice\"", ".include \"/kit/combined/corners/tt.spice\""]);
        assert_eq!(section_cards(LIB, Path::new("/kit"), "ss").unwrap(), [".param b=1"]);
    }

    #[test]
    fn section_cards_bad_inputs() {
        println!("sky130: a missing section, a section without .endl (alone or running into the next) and a card other than .param or .include are errors");
        let error = section_cards(LIB, Path::new("/kit"), "nokit").unwrap_err().to_string();
        assert!(error.contains("no section nokit"), "{error}");
        let error = section_cards(&LIB.replace(".endl tt\n", ""), Path::new("/kit"), "tt").unwrap_err().to_string();
        assert!(error.contains("line 12") && error.contains(".lib ss"), "{error}");
        let error = section_cards(&LIB.replace(".endl ss\n", ""), Path::new("/kit"), "ss").unwrap_err().to_string();
        assert!(error.contains("section ss has no .endl"), "{error}");
        let error = section_cards(&LIB.replace(".param b=1", ".lib other.lib b"), Path::new("/kit"), "ss").unwrap_err().to_string();
        assert!(error.contains("line 14") && error.contains(".lib other.lib b"), "{error}");
    }

    #[test]
    fn kit_sections_load_the_same_files() {
        println!("sky130: the kit's tt, ss and ff sections give their .param cards and every included file, each of which exists");
        let root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        for (process, parameters) in [("tt", "parameters_fet_tt"), ("ss", "parameters_fet_ss"), ("ff", "parameters_fet_ff")] {
            let corner = Corner { column: "typ".into(), process: process.into(), res: "typ".into(), pad_supply: 3.3, core_supply: 1.8, temp: 25.0, nodeset: false };
            let cards = model_lines(&root, &corner).unwrap();
            let includes: Vec<&String> = cards.iter().filter(|card| card.starts_with(".include")).collect();
            assert!(includes.len() >= 10 && cards.iter().any(|card| card.contains(parameters)), "{process}: {cards:?}");
            for card in includes {
                let path = card.trim_start_matches(".include ").trim_matches('"');
                assert!(Path::new(path).is_file(), "{process}: {path}");
            }
        }
    }
}
