// Pad description

pub use crate::kit::Corner;
use crate::kit::Kit;
use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use toml::Spanned;

pub const COLUMNS: [&str; 3] = ["typ", "min", "max"];
/// Characterisation transient where the pad description gives none.
pub const TRAN_STEP: f64 = 5e-12;
pub const TRAN_STOP: f64 = 20e-9;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Pad,
    Data,
    Enable,
    Receiver,
    PadPower,
    PadGround,
    CorePower,
    CoreGround,
    Static,
    Open,
}

impl Role {
    fn parse(text: &str) -> Option<Role> {
        Some(match text {
            "pad" => Role::Pad,
            "data" => Role::Data,
            "enable" => Role::Enable,
            "receiver" => Role::Receiver,
            "pad_power" => Role::PadPower,
            "pad_ground" => Role::PadGround,
            "core_power" => Role::CorePower,
            "core_ground" => Role::CoreGround,
            "static" => Role::Static,
            "open" => Role::Open,
            _ => return None,
        })
    }
}

#[derive(Debug, Clone)]
pub struct Port {
    pub name: String,
    pub role: Role,
}

#[derive(Debug, Clone)]
pub struct Global {
    pub net: String,
    pub tie: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    Core,
    PadSupply,
    Ground,
}

#[derive(Debug, Clone)]
pub struct Model {
    pub name: String,
    pub model_type: String,
    pub enable_high: bool,
    pub levels: BTreeMap<String, Level>,
    /// Parts kept out of the written .ibs until they meet their limits ("waveforms").
    pub left_out: Vec<String>,
}


/// A verification load: an optional series resistor, an optional lossless line, and at its far
/// end a capacitor to ground, a resistor to a share of the pad supply and a receiving pad.
#[derive(Debug, Clone, PartialEq)]
pub struct Load {
    pub name: String,
    pub r_series: f64,
    pub line: Option<(f64, f64)>,
    pub c: f64,
    pub r: Option<f64>,
    pub v_share: f64,
    pub quick: bool,
    /// A second pad with its driver off at the line's far end: the kit pad on the transistor
    /// side, the model's own receiver on the playback side.
    pub receiver: bool,
}

/// A waveform fixture: a resistor to a share of the pad supply, and a capacitor at the pad.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fixture {
    pub r: f64,
    pub v_share: f64,
    pub c: f64,
}

/// The default fixture set: eleven of 50 ohm from 0 V to the pad supply and three of 220 ohm, the
/// pair to 0 V and to the pad supply first, so that a reader of two waveforms gets the usual pair.
pub const DEFAULT_FIXTURES: [(f64, f64); 14] = [
    (50.0, 0.0),
    (50.0, 1.0),
    (50.0, 0.0625),
    (50.0, 0.125),
    (50.0, 0.25),
    (50.0, 0.375),
    (50.0, 0.5),
    (50.0, 0.625),
    (50.0, 0.75),
    (50.0, 0.875),
    (50.0, 0.9375),
    (220.0, 0.25),
    (220.0, 0.5),
    (220.0, 0.75),
];

#[derive(Debug, Clone)]
pub struct Pad {
    pub file: PathBuf,
    pub name: String,
    pub kit: Kit,
    pub cell: String,
    pub netlist: PathBuf,
    pub globals: Vec<Global>,
    pub ports: Vec<Port>,
    pub models: Vec<Model>,
    pub corners: Vec<Corner>,
    pub verify_loads: Vec<Load>,
    /// Instance paths of the pullup, pulldown, power clamp and gnd clamp, in that order. A clamp
    /// without a structure of its own takes the share of its rail.
    pub structures: Option<[Option<String>; 4]>,
    /// The kit's setup lines ahead of DC sweeps and transients, for this netlist.
    pub transient_setup: String,
    /// The .ibs file's name without .ibs: lower case, at most 20 characters.
    pub ibis_stem: String,
    /// Time step and stop time of the characterisation transients.
    pub tran_step: f64,
    pub tran_stop: f64,
    /// Largest time step of the characterisation transients, where the pad gives one.
    pub tran_max_step: Option<f64>,
    /// ngspice's trtol for the characterisation transients, where the pad gives one.
    pub tran_trtol: Option<f64>,
    /// The waveform fixtures, the pair to 0 V and to the pad supply first.
    pub fixtures: Vec<Fixture>,
    pub verify: VerifySettings,
}

/// How the verification benches space and step their edges, and the inner nodes they report.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct VerifySettings {
    /// Least time from one edge to the next, so that each edge starts from a settled pad.
    pub half_period: f64,
    /// Largest step once an edge's window has passed; the step inside it stays the bench's own.
    pub max_step: Option<f64>,
    /// Inner nodes of the pad, as instance paths, whose timing the tran bench reports.
    pub probes: Vec<String>,
    /// The tran bench's driver timing keys, each in COLUMNS order, where the pad gives them.
    pub ramp_time: Option<[f64; 3]>,
    pub drive: Option<[f64; 3]>,
    pub r_linear: Option<[f64; 3]>,
}

/// What the tran bench's step and windows are worked out from at one column.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DriverTiming {
    /// Fastest 20 % to 80 % time of the driver, rising or falling (s).
    pub ramp_time: f64,
    /// Current that charges a load (A).
    pub drive: f64,
    /// Resistance of the driver near the rail (ohm).
    pub r_linear: f64,
}

pub const PARTS: [&str; 4] = ["pullup", "pulldown", "power_clamp", "gnd_clamp"];

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawPad {
    kit: Spanned<String>,
    cell: Spanned<String>,
    netlist: Spanned<String>,
    globals: Vec<RawGlobal>,
    ports: BTreeMap<String, Spanned<String>>,
    model: Vec<Spanned<RawModel>>,
    corner: BTreeMap<String, Spanned<RawCorner>>,
    #[serde(default)]
    verify_load: Vec<Spanned<RawLoad>>,
    structures: Option<Spanned<RawStructures>>,
    transient: Option<Spanned<RawTransient>>,
    ibis_file: Option<Spanned<String>>,
    #[serde(default)]
    fixture: Vec<Spanned<RawFixture>>,
    verify: Option<Spanned<RawVerify>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawVerify {
    #[serde(default)]
    half_period: f64,
    max_step: Option<f64>,
    #[serde(default)]
    probes: Vec<String>,
    ramp_time: Option<Spanned<toml::Value>>,
    drive: Option<Spanned<toml::Value>>,
    r_linear: Option<Spanned<toml::Value>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFixture {
    r: f64,
    v_share: f64,
    #[serde(default)]
    c: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTransient {
    step: f64,
    stop: f64,
    max_step: Option<f64>,
    trtol: Option<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawStructures {
    pullup: String,
    pulldown: String,
    power_clamp: Option<String>,
    gnd_clamp: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLoad {
    name: String,
    #[serde(default)]
    r_series: f64,
    z0: Option<f64>,
    delay: Option<f64>,
    #[serde(default)]
    c: f64,
    r: Option<f64>,
    #[serde(default)]
    v_share: f64,
    #[serde(default)]
    quick: bool,
    #[serde(default)]
    receiver: bool,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawGlobal {
    net: String,
    tie: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawModel {
    name: String,
    model_type: String,
    enable: String,
    #[serde(default)]
    levels: BTreeMap<String, Spanned<String>>,
    #[serde(default)]
    left_out: Vec<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCorner {
    process: String,
    res: String,
    pad_supply: f64,
    core_supply: f64,
    temp: f64,
    #[serde(default)]
    nodeset: bool,
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// A [verify] key that gives a number above zero for each column, as { typ, min, max }.
fn per_column(text: &str, shown: &str, key: &str, value: Option<Spanned<toml::Value>>) -> Result<Option<[f64; 3]>> {
    let Some(value) = value else { return Ok(None) };
    let where_ = format!("{shown} line {}", line_of(text, value.span().start));
    let table = value.get_ref().as_table().ok_or_else(|| anyhow!("{where_}: [verify] {key} must be a table of typ, min and max"))?;
    if let Some(other) = table.keys().find(|name| !COLUMNS.contains(&name.as_str())) {
        bail!("{where_}: [verify] {key}.{other} is not a column; the columns are typ, min and max");
    }
    let mut found = [0.0; 3];
    for (index, column) in COLUMNS.iter().enumerate() {
        let number = match table.get(*column) {
            Some(toml::Value::Float(number)) => *number,
            Some(toml::Value::Integer(number)) => *number as f64,
            Some(other) => bail!("{where_}: [verify] {key}.{column} is {other}, not a number"),
            None => bail!("{where_}: [verify] {key} has no {column}"),
        };
        if !(number > 0.0 && number.is_finite()) {
            bail!("{where_}: [verify] {key}.{column} is {number}, and must be above zero");
        }
        found[index] = number;
    }
    Ok(Some(found))
}

/// Expands $NAME and ${NAME} from the environment.
pub fn expand(path: &str) -> Result<String> {
    let mut out = String::new();
    let mut rest = path;
    while let Some(at) = rest.find('$') {
        out.push_str(&rest[..at]);
        let after = &rest[at + 1..];
        let (name, tail) = if let Some(stripped) = after.strip_prefix('{') {
            let end = stripped.find('}').ok_or_else(|| anyhow!("unclosed ${{ in {path}"))?;
            (&stripped[..end], &stripped[end + 1..])
        } else {
            let end = after.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        let value = std::env::var(name).map_err(|_| anyhow!("{path} names ${name}, which is not set"))?;
        out.push_str(&value);
        rest = tail;
    }
    out.push_str(rest);
    Ok(out)
}

/// The ports of a subcircuit, in order, from a SPICE file.
pub fn subckt_ports(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        if let Some(more) = raw.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(more);
                continue;
            }
        }
        lines.push(raw.to_string());
    }
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(cell) {
            return Ok(words[2..].iter().take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:")).map(|word| word.to_string()).collect());
        }
    }
    bail!("{} has no subcircuit {cell}", netlist.display())
}

impl Pad {
    pub fn load(file: &Path) -> Result<Pad> {
        let text = std::fs::read_to_string(file).with_context(|| format!("cannot read pad description {}", file.display()))?;
        Pad::parse(file, &text)
    }

    pub fn parse(file: &Path, text: &str) -> Result<Pad> {
        let shown = file.display();
        let raw: RawPad = toml::from_str(text).map_err(|error| {
            let line = error.span().map(|span| format!(" line {}", line_of(text, span.start))).unwrap_or_default();
            anyhow!("{shown}{line}: {}", error.message())
        })?;
        let at = |offset: usize| format!("{shown} line {}", line_of(text, offset));

        let kit = Kit::from_name(raw.kit.get_ref()).map_err(|error| anyhow!("{}: {error}", at(raw.kit.span().start)))?;
        let cell = raw.cell.get_ref().clone();
        let given = PathBuf::from(expand(raw.netlist.get_ref()).map_err(|error| anyhow!("{}: {error}", at(raw.netlist.span().start)))?);
        // ngspice runs in the run folder, so the deck needs the netlist's whole path
        let netlist = given.canonicalize().map_err(|error| anyhow!("{}: netlist {}: {error}", at(raw.netlist.span().start), given.display()))?;
        let subckt = subckt_ports(&netlist, &cell).map_err(|error| anyhow!("{}: {error}", at(raw.cell.span().start)))?;

        // ports and roles
        let mut ports = Vec::new();
        for (name, role) in &raw.ports {
            let parsed = Role::parse(role.get_ref()).ok_or_else(|| anyhow!("{}: port {name} has unknown role {}", at(role.span().start), role.get_ref()))?;
            if !subckt.iter().any(|port| port.eq_ignore_ascii_case(name)) {
                bail!("{}: port {name} is not a port of subcircuit {cell} in {}", at(role.span().start), netlist.display());
            }
            ports.push(Port { name: name.clone(), role: parsed });
        }
        let ports_line = text.lines().position(|line| line.trim() == "[ports]").map(|index| index + 1).unwrap_or(1);
        for port in &subckt {
            if !raw.ports.keys().any(|name| name.eq_ignore_ascii_case(port)) {
                bail!("{shown} line {ports_line}: port {port} of subcircuit {cell} has no role under [ports]");
            }
        }
        ports.sort_by_key(|port| subckt.iter().position(|name| name.eq_ignore_ascii_case(&port.name)));
        for (role, word) in [(Role::Pad, "pad"), (Role::Data, "data"), (Role::Enable, "enable")] {
            let count = ports.iter().filter(|port| port.role == role).count();
            if count != 1 {
                bail!("{shown}: exactly one port must have role {word}, found {count}");
            }
        }
        for (role, word) in [(Role::PadPower, "pad_power"), (Role::PadGround, "pad_ground")] {
            if !ports.iter().any(|port| port.role == role) {
                bail!("{shown}: no port has role {word}");
            }
        }

        // globals
        let mut globals = Vec::new();
        for global in raw.globals {
            if !ports.iter().any(|port| port.name == global.tie) {
                bail!("{shown}: global {} is tied to {}, which is not a port", global.net, global.tie);
            }
            globals.push(Global { net: global.net, tie: global.tie });
        }

        // models
        let mut models = Vec::new();
        for spanned in raw.model {
            let start = spanned.span().start;
            let model = spanned.into_inner();
            if model.name.is_empty() || model.name.len() > 20 {
                bail!("{}: model name {:?} must have 1 to 20 characters", at(start), model.name);
            }
            if model.model_type != "I/O" {
                bail!("{}: model {} has Model_type {}, and only I/O is built", at(start), model.name, model.model_type);
            }
            let enable_high = match model.enable.as_str() {
                "active_high" => true,
                "active_low" => false,
                other => bail!("{}: model {} has enable {other}, not active_high or active_low", at(start), model.name),
            };
            let mut levels = BTreeMap::new();
            for (port, level) in &model.levels {
                let parsed = match level.get_ref().as_str() {
                    "core" => Level::Core,
                    "pad_supply" => Level::PadSupply,
                    "ground" => Level::Ground,
                    other => bail!("{}: port {port} has level {other}, not core, pad_supply or ground", at(level.span().start)),
                };
                match ports.iter().find(|known| &known.name == port) {
                    Some(known) if known.role == Role::Static => {}
                    Some(_) => bail!("{}: port {port} is given a level but its role is not static", at(level.span().start)),
                    None => bail!("{}: port {port} is not a port of {cell}", at(level.span().start)),
                }
                levels.insert(port.clone(), parsed);
            }
            for port in ports.iter().filter(|port| port.role == Role::Static) {
                if !levels.contains_key(&port.name) {
                    bail!("{}: model {} gives no level for static port {}", at(start), model.name, port.name);
                }
            }
            for part in &model.left_out {
                if part != "waveforms" {
                    bail!("{}: model {} leaves out {part}, and only waveforms can be left out", at(start), model.name);
                }
            }
            models.push(Model { name: model.name, model_type: model.model_type, enable_high, levels, left_out: model.left_out });
        }
        if models.len() != 1 {
            bail!("{shown}: exactly one [[model]] is built, found {}", models.len());
        }

        // corners
        let table = raw.corner;
        for name in table.keys() {
            if !COLUMNS.contains(&name.as_str()) {
                bail!("{}: corner {name} is not one of typ, min, max", at(table[name].span().start));
            }
        }
        let mut corners = Vec::new();
        for column in COLUMNS {
            let spanned = table.get(column).ok_or_else(|| anyhow!("{shown}: corner {column} is missing"))?;
            let raw = spanned.get_ref();
            kit.check_corner(&raw.process, &raw.res).map_err(|error| anyhow!("{}: corner {column}: {error}", at(spanned.span().start)))?;
            if !(raw.pad_supply > 0.0 && raw.core_supply > 0.0) {
                bail!("{}: corner {column}: supplies must be positive", at(spanned.span().start));
            }
            corners.push(Corner {
                column: column.to_string(),
                process: raw.process.clone(),
                res: raw.res.clone(),
                pad_supply: raw.pad_supply,
                core_supply: raw.core_supply,
                temp: raw.temp,
                nodeset: raw.nodeset,
            });
        }

        // waveform fixtures
        let mut fixtures = Vec::new();
        let fixtures_line = raw.fixture.first().map(|spanned| at(spanned.span().start)).unwrap_or_else(|| shown.to_string());
        for spanned in raw.fixture {
            let where_ = at(spanned.span().start);
            let fixture = spanned.into_inner();
            if !(fixture.r > 0.0 && (0.0..=1.0).contains(&fixture.v_share) && fixture.c >= 0.0) {
                bail!("{where_}: a fixture needs r above zero, v_share from 0 to 1 and c not below zero");
            }
            let fixture = Fixture { r: fixture.r, v_share: fixture.v_share, c: fixture.c };
            if fixtures.contains(&fixture) {
                bail!("{where_}: the fixture {} ohm to {} of the pad supply is given twice", fixture.r, fixture.v_share);
            }
            fixtures.push(fixture);
        }
        if fixtures.is_empty() {
            fixtures = DEFAULT_FIXTURES.iter().map(|&(r, v_share)| Fixture { r, v_share, c: 0.0 }).collect();
        }
        if fixtures.len() < 2 || fixtures[0].v_share != 0.0 || fixtures[1].v_share != 1.0 || fixtures[0].r != fixtures[1].r || fixtures[0].c != 0.0 || fixtures[1].c != 0.0 {
            bail!("{fixtures_line}: the first two fixtures must be one resistor to 0 V and the same resistor to the pad supply, without a capacitor, for [Ramp] and for readers of two waveforms");
        }

        // verification loads
        let mut verify_loads = Vec::new();
        for spanned in raw.verify_load {
            let where_ = at(spanned.span().start);
            let load = spanned.into_inner();
            if load.name.is_empty() || !load.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || verify_loads.iter().any(|known: &Load| known.name == load.name) {
                bail!("{where_}: verify_load name {:?} must be unique, of letters, digits and _", load.name);
            }
            let line = match (load.z0, load.delay) {
                (Some(z0), Some(delay)) if z0 > 0.0 && delay > 0.0 => Some((z0, delay)),
                (None, None) => None,
                _ => bail!("{where_}: verify_load {} needs both z0 and delay, both positive, for its line", load.name),
            };
            if load.r_series < 0.0 || load.c < 0.0 || load.r.is_some_and(|r| r <= 0.0) || !(0.0..=1.0).contains(&load.v_share) {
                bail!("{where_}: verify_load {} has a negative value or v_share outside 0 to 1", load.name);
            }
            if load.c == 0.0 && load.r.is_none() && line.is_none() {
                bail!("{where_}: verify_load {} has no capacitor, resistor or line", load.name);
            }
            if load.receiver && (line.is_none() || load.quick) {
                bail!("{where_}: verify_load {} has receiver = true, which needs a line and is not the quick load", load.name);
            }
            let fixture = fixtures.iter().any(|fixture| load.r_series == 0.0 && line.is_none() && load.c == fixture.c && load.r == Some(fixture.r) && load.v_share == fixture.v_share);
            if fixture {
                bail!("{where_}: verify_load {} equals a waveform fixture, which the tables have seen", load.name);
            }
            verify_loads.push(Load { name: load.name, r_series: load.r_series, line, c: load.c, r: load.r, v_share: load.v_share, quick: load.quick, receiver: load.receiver });
        }
        if verify_loads.iter().filter(|load| load.quick).count() > 1 {
            bail!("{shown}: at most one verify_load may have quick = true");
        }

        // structures for the C_comp split
        let structures = match raw.structures {
            None => None,
            Some(spanned) => {
                let where_ = at(spanned.span().start);
                let paths = spanned.into_inner();
                let paths = [Some(paths.pullup), Some(paths.pulldown), paths.power_clamp, paths.gnd_clamp];
                for (part, path) in PARTS.iter().zip(&paths) {
                    let Some(path) = path else { continue };
                    if path.is_empty() || path.split('.').any(|step| step.is_empty() || step.contains(char::is_whitespace)) {
                        bail!("{where_}: structure {part} has no instance path");
                    }
                }
                Some(paths)
            }
        };

        let name = file.file_stem().and_then(|stem| stem.to_str()).unwrap_or("pad").to_string();
        let ibis_stem = match raw.ibis_file {
            Some(spanned) => {
                let stem = spanned.get_ref().strip_suffix(".ibs").unwrap_or(spanned.get_ref()).to_string();
                if stem.is_empty() || stem.len() > 20 || stem != stem.to_lowercase() || !stem.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                    bail!("{}: ibis_file {:?} must be lower case letters, digits and _, at most 20 before .ibs", at(spanned.span().start), spanned.get_ref());
                }
                stem
            }
            None if name.len() <= 20 => name.to_lowercase(),
            None => bail!("{shown}: the pad's name {name} is over 20 characters; give ibis_file"),
        };
        let transient_setup = kit.transient_setup(&std::fs::read_to_string(&netlist).unwrap_or_default());

        // characterisation transient
        let (tran_step, tran_stop, tran_max_step, tran_trtol) = match raw.transient {
            None => (TRAN_STEP, TRAN_STOP, None, None),
            Some(spanned) => {
                let where_ = at(spanned.span().start);
                let times = spanned.into_inner();
                if !(times.step > 0.0 && times.stop > 100.0 * times.step && times.stop > 2e-9) {
                    bail!("{where_}: [transient] needs a positive step and a stop over 2 ns and 100 steps");
                }
                if times.max_step.is_some_and(|most| !(most >= times.step && most < times.stop)) {
                    bail!("{where_}: [transient] max_step must lie from step up to below stop");
                }
                if times.trtol.is_some_and(|trtol| !(trtol > 0.0)) {
                    bail!("{where_}: [transient] trtol must be positive");
                }
                (times.step, times.stop, times.max_step, times.trtol)
            }
        };
        // verification spacing, step and inner nodes
        let verify = match raw.verify {
            None => VerifySettings::default(),
            Some(spanned) => {
                let where_ = at(spanned.span().start);
                let settings = spanned.into_inner();
                if !(settings.half_period >= 0.0 && settings.half_period < 1e-3) {
                    bail!("{where_}: [verify] half_period must lie from 0 up to below 1 ms");
                }
                if settings.max_step.is_some_and(|most| !(most > 0.0 && most <= settings.half_period)) {
                    bail!("{where_}: [verify] max_step must be above zero and at most half_period");
                }
                for probe in &settings.probes {
                    if probe.is_empty() || probe.contains(char::is_whitespace) || probe.contains('"') || probe.split('.').any(str::is_empty) {
                        bail!("{where_}: [verify] probe {probe:?} is not an instance path such as xa.net");
                    }
                }
                VerifySettings {
                    half_period: settings.half_period,
                    max_step: settings.max_step,
                    probes: settings.probes,
                    ramp_time: per_column(text, &shown.to_string(), "ramp_time", settings.ramp_time)?,
                    drive: per_column(text, &shown.to_string(), "drive", settings.drive)?,
                    r_linear: per_column(text, &shown.to_string(), "r_linear", settings.r_linear)?,
                }
            }
        };
        Ok(Pad { file: file.to_path_buf(), name, kit, cell, netlist, globals, ports, models, corners, verify_loads, structures, transient_setup, ibis_stem, tran_step, tran_stop, tran_max_step, tran_trtol, fixtures, verify })
    }

    pub fn port(&self, role: Role) -> &Port {
        self.ports.iter().find(|port| port.role == role).expect("role checked at load")
    }

    pub fn corner(&self, column: &str) -> Result<&Corner> {
        self.corners.iter().find(|corner| corner.column == column).ok_or_else(|| anyhow!("no corner {column} in {}", self.file.display()))
    }

    /// The tran bench's driver timing at a column (an index into COLUMNS).
    pub fn tran_timing(&self, column: usize) -> Result<DriverTiming> {
        let key = |name: &str, values: Option<[f64; 3]>| {
            values.map(|values| values[column]).ok_or_else(|| anyhow!("{}: [verify] has no {name}, which the tran bench's step and windows are taken from", self.file.display()))
        };
        Ok(DriverTiming { ramp_time: key("ramp_time", self.verify.ramp_time)?, drive: key("drive", self.verify.drive)?, r_linear: key("r_linear", self.verify.r_linear)? })
    }

    /// Least and greatest pad supply over the columns.
    pub fn supply_span(&self) -> (f64, f64) {
        let supplies = self.corners.iter().map(|corner| corner.pad_supply);
        (supplies.clone().fold(f64::INFINITY, f64::min), supplies.fold(f64::NEG_INFINITY, f64::max))
    }
}
