// Result cache of ngspice runs

use super::Job;
use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};
use std::collections::HashMap;
use std::path::{Component, Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::OnceLock;

/// Stands for the project's root in every hashed text.
const ROOT_TOKEN: &[u8] = b"<project root>";
const FORMAT: &str = "wedge-ibis ngspice cache 1";

type Hash = [u8; 32];

/// The line of `ngspice -v` that names the version, read once per process.
pub fn ngspice_version() -> Result<String> {
    static VERSION: OnceLock<std::result::Result<String, String>> = OnceLock::new();
    VERSION.get_or_init(|| read_version().map_err(|error| format!("{error:#}"))).clone().map_err(|error| anyhow!(error))
}

fn read_version() -> Result<String> {
    let output = Command::new("ngspice").arg("-v").stdin(Stdio::null()).output().context("cannot start ngspice -v")?;
    let text = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    text.lines()
        .map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace()))
        .find(|line| line.to_ascii_lowercase().contains("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| anyhow!("ngspice -v names no version"))
}

/// The cache key of a job: every input that ngspice reads for it, with the project's root
/// replaced by a token so that a copy of the project under another root finds the same entries.
pub fn key(job: &Job, version: &str, root: &Path) -> Result<String> {
    let mut keying = Keying::new(job, root);
    let mut hasher = Sha256::new();
    record(&mut hasher, "format", FORMAT.as_bytes());
    record(&mut hasher, "version", version.as_bytes());

    // settings: PDK by value; SPICE_USERINIT_DIR by whether it is set, because it only selects the
    // start-up file, whose contents are keyed below, and signoff places it under each fault's own
    // run folder
    let pdk = keying.variable("PDK").map(|value| keying.replace_root(value.as_bytes()));
    record(&mut hasher, "PDK", pdk.as_deref().unwrap_or(b"\0unset"));
    let userinit: &[u8] = if keying.variable("SPICE_USERINIT_DIR").is_some() { b"set" } else { b"\0unset" };
    record(&mut hasher, "SPICE_USERINIT_DIR", userinit);

    // start-up files, first because they set the search path
    let system = keying.system_spinit();
    if let Some(scripts) = system.as_ref().and_then(|path| path.parent()) {
        keying.search.push(scripts.to_path_buf());
    }
    let digest = keying.startup(system.as_deref())?;
    record(&mut hasher, "spinit", &digest);
    let user = keying.user_spiceinit();
    let digest = keying.startup(user.as_deref())?;
    record(&mut hasher, "spiceinit", &digest);

    // files beside the deck
    for (name, text) in &job.files {
        record(&mut hasher, "file", name.as_bytes());
        record(&mut hasher, "text", &keying.replace_root(text.as_bytes()));
    }

    // deck and what it includes
    let folder = keying.folder.clone();
    let digest = keying.text(job.deck.as_bytes(), &folder.join("deck.sp"), &folder, Mode::Deck)?;
    record(&mut hasher, "deck", &digest);
    Ok(hex(&hasher.finalize()))
}

/// Copies entry KEY of the cache into the job's folder, emptied first; false where there is none.
pub fn lookup(cache: &Path, key: &str, folder: &Path) -> Result<bool> {
    let entry = cache.join(key);
    if !entry.is_dir() {
        return Ok(false);
    }
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    copy_files(&entry, folder)?;
    Ok(true)
}

/// Stores the files of a successful run folder as entry KEY of the cache.
/// The entry is written beside its place and renamed into it, so a reader never sees half of it.
pub fn fill(cache: &Path, key: &str, folder: &Path) -> Result<()> {
    static COUNTER: AtomicUsize = AtomicUsize::new(0);
    let entry = cache.join(key);
    if entry.is_dir() {
        return Ok(());
    }
    std::fs::create_dir_all(cache).with_context(|| format!("cannot make {}", cache.display()))?;
    let temporary = cache.join(format!(".{key}.{}.{}", std::process::id(), COUNTER.fetch_add(1, Ordering::Relaxed)));
    let outcome = (|| -> Result<()> {
        std::fs::create_dir(&temporary)?;
        copy_files(folder, &temporary)?;
        std::fs::rename(&temporary, &entry)?;
        Ok(())
    })();
    if let Err(error) = outcome {
        let _ = std::fs::remove_dir_all(&temporary);
        // another run may have stored the same entry first
        if entry.is_dir() {
            return Ok(());
        }
        return Err(error.context(format!("cannot store {}", entry.display())));
    }
    Ok(())
}

fn copy_files(from: &Path, to: &Path) -> Result<()> {
    for item in std::fs::read_dir(from).with_context(|| format!("cannot read {}", from.display()))? {
        let item = item?;
        if item.file_type()?.is_file() {
            std::fs::copy(item.path(), to.join(item.file_name())).with_context(|| format!("cannot copy {}", item.path().display()))?;
        }
    }
    Ok(())
}

fn record(hasher: &mut Sha256, label: &str, bytes: &[u8]) {
    hasher.update((label.len() as u64).to_le_bytes());
    hasher.update(label.as_bytes());
    hasher.update((bytes.len() as u64).to_le_bytes());
    hasher.update(bytes);
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

/// How a text's lines are read.
#[derive(Clone, Copy)]
enum Mode<'a> {
    /// The deck: a title line, then netlist lines.
    Deck,
    /// An included file, or the named section of a .lib file. ngspice reads every .include
    /// line of a file it reads, but follows .lib lines only in the parts of the netlist in use
    /// (live).
    Include { section: Option<&'a str>, live: bool },
    /// A start-up file of control lines.
    Startup,
}

/// A file reference found on a line.
enum Reference {
    Text { keyword: String, path: String, section: Option<String> },
    Binary { keyword: String, path: String },
    SearchPath(Vec<String>),
}

/// Where a reference leads: a real file, or one of the job's own files.
enum Found<'a> {
    Real(PathBuf),
    Job(PathBuf, &'a str),
}

struct Keying<'a> {
    job: &'a Job,
    roots: Vec<Vec<u8>>,
    folder: PathBuf,
    search: Vec<PathBuf>,
    done: HashMap<(PathBuf, Option<String>, bool), Hash>,
    open: Vec<(PathBuf, Option<String>, bool)>,
}

impl<'a> Keying<'a> {
    fn new(job: &'a Job, root: &Path) -> Keying<'a> {
        let mut roots: Vec<Vec<u8>> = Vec::new();
        for path in [Some(root.to_path_buf()), root.canonicalize().ok()].into_iter().flatten() {
            let text = path.to_string_lossy().trim_end_matches('/').as_bytes().to_vec();
            if text.len() > 1 && !roots.contains(&text) {
                roots.push(text);
            }
        }
        roots.sort_by_key(|text| std::cmp::Reverse(text.len()));
        let folder = normal(&root.join(&job.folder));
        Keying { job, roots, folder, search: Vec::new(), done: HashMap::new(), open: Vec::new() }
    }

    /// A setting from the job's environment, else from the process's.
    fn variable(&self, name: &str) -> Option<String> {
        match self.job.environment.iter().find(|(key, _)| key == name) {
            Some((_, value)) => Some(value.clone()),
            None => std::env::var(name).ok(),
        }
    }

    /// Replaces $NAME and ${NAME} by their settings, where set.
    fn expand(&self, text: &str) -> String {
        let mut found = String::new();
        let mut rest = text;
        while let Some(at) = rest.find('$') {
            found.push_str(&rest[..at]);
            let after = &rest[at + 1..];
            let (name, tail) = if let Some(inner) = after.strip_prefix('{') {
                match inner.find('}') {
                    Some(end) => (&inner[..end], &inner[end + 1..]),
                    None => ("", after),
                }
            } else {
                let end = after.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(after.len());
                (&after[..end], &after[end..])
            };
            match (!name.is_empty()).then(|| self.variable(name)).flatten() {
                Some(value) => {
                    found.push_str(&value);
                    rest = tail;
                }
                None => {
                    found.push('$');
                    rest = after;
                }
            }
        }
        found.push_str(rest);
        found
    }

    fn replace_root(&self, bytes: &[u8]) -> Vec<u8> {
        let path_byte = |byte: u8| byte.is_ascii_alphanumeric() || matches!(byte, b'_' | b'-' | b'.');
        let mut found = Vec::with_capacity(bytes.len());
        let mut at = 0;
        'scan: while at < bytes.len() {
            if bytes[at] == b'/' && (at == 0 || !path_byte(bytes[at - 1])) {
                for root in &self.roots {
                    let end = at + root.len();
                    if bytes[at..].starts_with(root) && (end == bytes.len() || !path_byte(bytes[end])) {
                        found.extend_from_slice(ROOT_TOKEN);
                        at = end;
                        continue 'scan;
                    }
                }
            }
            found.push(bytes[at]);
            at += 1;
        }
        found
    }

    /// ngspice's own spinit: SPICE_SCRIPTS, else SPICE_LIB_DIR/scripts, else the share folder
    /// beside the ngspice on PATH, else the usual install folders.
    fn system_spinit(&self) -> Option<PathBuf> {
        if let Some(scripts) = self.variable("SPICE_SCRIPTS") {
            return Some(PathBuf::from(scripts).join("spinit"));
        }
        if let Some(library) = self.variable("SPICE_LIB_DIR") {
            return Some(PathBuf::from(library).join("scripts/spinit"));
        }
        let mut places = Vec::new();
        if let Some(path) = self.variable("PATH") {
            if let Some(binary) = std::env::split_paths(&path).map(|folder| folder.join("ngspice")).find(|binary| binary.is_file()) {
                let binary = binary.canonicalize().unwrap_or(binary);
                if let Some(prefix) = binary.parent().and_then(Path::parent) {
                    places.push(prefix.join("share/ngspice/scripts/spinit"));
                }
            }
        }
        places.push(PathBuf::from("/usr/local/share/ngspice/scripts/spinit"));
        places.push(PathBuf::from("/usr/share/ngspice/scripts/spinit"));
        places.into_iter().find(|place| place.is_file())
    }

    /// The user's .spiceinit: in SPICE_USERINIT_DIR, else in HOME.
    fn user_spiceinit(&self) -> Option<PathBuf> {
        self.variable("SPICE_USERINIT_DIR").or_else(|| self.variable("HOME")).map(|folder| PathBuf::from(folder).join(".spiceinit"))
    }

    fn startup(&mut self, path: Option<&Path>) -> Result<Hash> {
        let Some(path) = path.filter(|path| path.is_file()) else { return Ok(Sha256::digest(b"\0absent").into()) };
        let bytes = std::fs::read(path).with_context(|| format!("cannot read start-up file {}", path.display()))?;
        let folder = path.parent().unwrap_or(Path::new("/")).to_path_buf();
        self.text(&bytes, path, &folder, Mode::Startup)
    }

    /// The digest of a text with each followed reference replaced by the digest of what it
    /// names, so that only contents count and not where the files lie.
    fn text(&mut self, bytes: &[u8], name: &Path, folder: &Path, mode: Mode) -> Result<Hash> {
        let mut hasher = Sha256::new();
        let mut section: Option<String> = None;
        let mut control = false;
        let mut section_seen = false;
        for (number, line) in bytes.split(|byte| *byte == b'\n').enumerate() {
            if number == 0 && matches!(mode, Mode::Deck) {
                hasher.update(self.replace_root(line));
                hasher.update(b"\n");
                continue;
            }
            let text = String::from_utf8_lossy(line);
            let place = || format!("{} line {}", name.display(), number + 1);
            let word = text.split_whitespace().next().unwrap_or("").to_ascii_lowercase();

            // blocks
            let startup = matches!(mode, Mode::Startup);
            match word.as_str() {
                ".control" => control = true,
                ".endc" => control = false,
                ".endl" => section = None,
                ".lib" if text.split_whitespace().count() == 2 => {
                    section = text.split_whitespace().nth(1).map(|word| unquote(word).to_ascii_lowercase());
                    if let (Mode::Include { section: Some(wanted), .. }, Some(found)) = (mode, &section) {
                        section_seen |= wanted.eq_ignore_ascii_case(found);
                    }
                }
                _ => {}
            }
            let (wanted, live) = match mode {
                Mode::Include { section, live } => (section.map(str::to_ascii_lowercase), live),
                _ => (None, true),
            };
            let active = live && section == wanted;
            let reference = if startup || control { control_reference(&text) } else { netlist_reference(&text) }.with_context(place)?;

            // line, with what it names in place of the path
            match reference {
                Some(Reference::Text { keyword, path, section: named }) if named.is_none() || active => {
                    let found = self.resolve(&self.expand(&path), folder).with_context(place)?;
                    let digest = self.include(found, named.as_deref(), active).with_context(place)?;
                    hasher.update(format!("{keyword} {} {}\n", hex(&digest), named.unwrap_or_default()));
                }
                Some(Reference::Binary { keyword, path }) => {
                    let digest = self.binary(&self.expand(&path), folder)?;
                    hasher.update(format!("{keyword} {digest}\n"));
                }
                Some(Reference::SearchPath(entries)) if startup => {
                    for entry in entries {
                        let entry = self.expand(&entry);
                        let path = if Path::new(&entry).is_absolute() { PathBuf::from(entry) } else { self.folder.join(entry) };
                        if !self.search.contains(&path) {
                            self.search.push(path);
                        }
                    }
                    hasher.update(self.replace_root(line));
                    hasher.update(b"\n");
                }
                _ => {
                    hasher.update(self.replace_root(line));
                    hasher.update(b"\n");
                }
            }
        }
        if let Mode::Include { section: Some(wanted), .. } = mode {
            if !section_seen {
                bail!("{} has no section {wanted}", name.display());
            }
        }
        Ok(hasher.finalize().into())
    }

    /// Finds a referenced file as ngspice does: beside the including file, in the run folder,
    /// then along the search path. The run folder is emptied before ngspice starts, so only the
    /// job's own files are found there.
    fn resolve(&self, path: &str, folder: &Path) -> Result<Found<'a>> {
        let given = Path::new(path);
        let places: Vec<PathBuf> = if given.is_absolute() {
            vec![given.to_path_buf()]
        } else {
            [folder, self.folder.as_path()].into_iter().chain(self.search.iter().map(PathBuf::as_path)).map(|place| place.join(given)).collect()
        };
        for place in places {
            let place = normal(&place);
            if place.starts_with(&self.folder) {
                let job: &'a Job = self.job;
                let file = job.files.iter().find(|(name, _)| place.parent() == Some(self.folder.as_path()) && place.file_name() == Some(std::ffi::OsStr::new(name)));
                if let Some((_, text)) = file {
                    return Ok(Found::Job(place, text));
                }
                continue;
            }
            if place.is_file() {
                return Ok(Found::Real(place.canonicalize().unwrap_or(place)));
            }
            if place.exists() {
                bail!("included {} is not a file", place.display());
            }
        }
        if given.is_absolute() {
            bail!("included file {path} is missing");
        }
        bail!("included file {path} is missing (looked beside {} and on the search path)", folder.display())
    }

    fn include(&mut self, found: Found<'a>, section: Option<&str>, live: bool) -> Result<Hash> {
        let (path, bytes) = match found {
            Found::Real(path) => {
                let bytes = std::fs::read(&path).with_context(|| format!("cannot read included file {}", path.display()))?;
                (path, bytes)
            }
            Found::Job(path, text) => (path, text.as_bytes().to_vec()),
        };
        if bytes.contains(&0) {
            bail!("included file {} is garbled (it holds NUL bytes)", path.display());
        }
        let identity = (path.clone(), section.map(str::to_ascii_lowercase), live);
        if let Some(digest) = self.done.get(&identity) {
            return Ok(*digest);
        }
        if self.open.contains(&identity) {
            bail!("{} includes itself", path.display());
        }
        self.open.push(identity.clone());
        let folder = path.parent().unwrap_or(Path::new("/")).to_path_buf();
        let outcome = self.text(&bytes, &path, &folder, Mode::Include { section, live });
        self.open.pop();
        let digest = outcome?;
        self.done.insert(identity, digest);
        Ok(digest)
    }

    /// A device or code model library: its digest, or its path where there is none. ngspice
    /// loads such files only where the start-up file's conditions say so, so a missing one is
    /// no error.
    fn binary(&self, path: &str, folder: &Path) -> Result<String> {
        let given = Path::new(path);
        let places: Vec<PathBuf> = if given.is_absolute() { vec![given.to_path_buf()] } else { vec![folder.join(given), self.folder.join(given)] };
        match places.into_iter().find(|place| place.is_file()) {
            Some(place) => {
                let bytes = std::fs::read(&place).with_context(|| format!("cannot read {}", place.display()))?;
                Ok(hex(&Sha256::digest(&bytes)))
            }
            None => Ok(format!("absent {}", String::from_utf8_lossy(&self.replace_root(path.as_bytes())))),
        }
    }
}

/// A .include, .inc or .lib FILE SECTION line.
fn netlist_reference(text: &str) -> Result<Option<Reference>> {
    let trimmed = text.trim_start();
    let word = trimmed.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
    let rest = &trimmed[word.len().min(trimmed.len())..];
    if word.starts_with(".inc") {
        let (path, _) = first_word(rest)?.ok_or_else(|| anyhow!("{word} names no file"))?;
        return Ok(Some(Reference::Text { keyword: ".include".into(), path, section: None }));
    }
    if word == ".lib" {
        let Some((path, after)) = first_word(rest)? else { bail!(".lib names no file") };
        let Some((section, _)) = first_word(after)? else { return Ok(None) };
        return Ok(Some(Reference::Text { keyword: ".lib".into(), path, section: Some(section) }));
    }
    Ok(None)
}

/// An osdi, pre_osdi or codemodel line, or a setting of the search path.
fn control_reference(text: &str) -> Result<Option<Reference>> {
    let trimmed = text.trim_start();
    let word = trimmed.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
    let rest = &trimmed[word.len().min(trimmed.len())..];
    match word.as_str() {
        "osdi" | "pre_osdi" | "codemodel" => {
            let (path, _) = first_word(rest)?.ok_or_else(|| anyhow!("{word} names no file"))?;
            Ok(Some(Reference::Binary { keyword: word, path }))
        }
        "set" | "setcs" => {
            let spaced = rest.replace(['(', ')', '='], " ");
            let mut words = spaced.split_whitespace();
            if !words.next().is_some_and(|name| name.eq_ignore_ascii_case("sourcepath")) {
                return Ok(None);
            }
            let entries = words.filter(|entry| !entry.eq_ignore_ascii_case("$sourcepath")).map(|entry| unquote(entry).to_string()).collect();
            Ok(Some(Reference::SearchPath(entries)))
        }
        _ => Ok(None),
    }
}

/// The first word of a text, quoted or not, and the rest after it.
fn first_word(text: &str) -> Result<Option<(String, &str)>> {
    let text = text.trim_start();
    let Some(first) = text.chars().next() else { return Ok(None) };
    if first == '"' || first == '\'' {
        let inner = &text[1..];
        let end = inner.find(first).ok_or_else(|| anyhow!("unclosed quote in {text}"))?;
        return Ok(Some((inner[..end].to_string(), &inner[end + 1..])));
    }
    let end = text.find(char::is_whitespace).unwrap_or(text.len());
    Ok(Some((text[..end].to_string(), &text[end..])))
}

fn unquote(word: &str) -> &str {
    word.trim_matches(|c| c == '"' || c == '\'')
}

/// A path with . and .. taken out, without asking the file system.
fn normal(path: &Path) -> PathBuf {
    let mut found = PathBuf::new();
    for part in path.components() {
        match part {
            Component::CurDir => {}
            Component::ParentDir => {
                found.pop();
            }
            other => found.push(other),
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(folder: &str) -> Job {
        Job { label: "unit".into(), folder: PathBuf::from(folder), deck: String::new(), environment: vec![], files: vec![], cache: None }
    }

    #[test]
    fn root_replaced_at_path_bounds() {
        println!("replace the root only where a path ends");
        let job = job("run");
        let keying = Keying::new(&job, Path::new("/work/main"));
        let text = b"setcs sourcepath = ( $sourcepath '/work/main' ) /work/main/build /work/main2 /x/work/main";
        let replaced = String::from_utf8(keying.replace_root(text)).unwrap();
        assert_eq!(replaced, "setcs sourcepath = ( $sourcepath '<project root>' ) <project root>/build /work/main2 /x/work/main");
    }

    #[test]
    fn references_parsed() {
        println!("read include, lib and control references");
        let Some(Reference::Text { path, section, .. }) = netlist_reference(".LIB \"/kit/models.lib\" tt").unwrap() else { panic!() };
        assert_eq!((path.as_str(), section.as_deref()), ("/kit/models.lib", Some("tt")));
        let Some(Reference::Text { path, section, .. }) = netlist_reference(".inc netlist.sp").unwrap() else { panic!() };
        assert_eq!((path.as_str(), section), ("netlist.sp", None));
        assert!(netlist_reference(".lib tt").unwrap().is_none());
        assert!(netlist_reference(".include \"open.sp").is_err());
        assert!(netlist_reference(".include").is_err());
        let Some(Reference::Binary { path, .. }) = control_reference(" osdi '$PDK_ROOT/psp103.osdi'").unwrap() else { panic!() };
        assert_eq!(path, "$PDK_ROOT/psp103.osdi");
        let Some(Reference::SearchPath(entries)) = control_reference("setcs sourcepath = ( $sourcepath '/a' /b )").unwrap() else { panic!() };
        assert_eq!(entries, vec!["/a", "/b"]);
    }

    #[test]
    fn variables_expanded() {
        println!("expand settings in paths");
        let mut job = job("run");
        job.environment = vec![("WEDGE_CACHE_UNIT".into(), "/kit".into())];
        let keying = Keying::new(&job, Path::new("/work/main"));
        assert_eq!(keying.expand("$WEDGE_CACHE_UNIT/a ${WEDGE_CACHE_UNIT}/b $WEDGE_CACHE_UNSET/c"), "/kit/a /kit/b $WEDGE_CACHE_UNSET/c");
    }
}
