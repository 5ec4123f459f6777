// ngspice result cache

mod common;

use std::path::{Path, PathBuf};
use wedge_ibis::spice::cache;
use wedge_ibis::spice::runner::run_one;
use wedge_ibis::spice::Job;

const DECK: &str = include_str!("cases/cache_rc.sp");

/// An RC case under target/test-builds/cache/NAME: its folder, which also serves as its root,
/// and a job whose deck includes a header and a netlist from the kit folder.
fn case(name: &str) -> (PathBuf, Job) {
    let folder = common::fresh(&format!("cache/{name}")).canonicalize().unwrap();
    let kit = folder.join("kit");
    let init = folder.join("init");
    std::fs::create_dir_all(&kit).unwrap();
    std::fs::create_dir_all(&init).unwrap();
    std::fs::write(kit.join("header.sp"), ".param rval=1k\n.include \"values.sp\"\n").unwrap();
    std::fs::write(kit.join("values.sp"), ".param cval=1p\n").unwrap();
    std::fs::write(kit.join("netlist.sp"), "r1 in out {rval}\nc1 out 0 {cval}\n").unwrap();
    std::fs::write(init.join(".spiceinit"), format!("set num_threads=1\nsetcs sourcepath = ( $sourcepath '{}' )\n", folder.display())).unwrap();
    let deck = DECK.replace("{{ header }}", kit.join("header.sp").to_str().unwrap()).replace("{{ netlist }}", kit.join("netlist.sp").to_str().unwrap());
    let job = Job {
        label: format!("cache {name}"),
        folder: folder.join("run"),
        deck,
        environment: vec![("SPICE_USERINIT_DIR".into(), init.display().to_string())],
        files: vec![("kit.txt".into(), kit.display().to_string())],
        cache: Some(folder.join("cache")),
    };
    (folder, job)
}

fn copy_of(job: &Job) -> Job {
    Job {
        label: job.label.clone(),
        folder: job.folder.clone(),
        deck: job.deck.clone(),
        environment: job.environment.clone(),
        files: job.files.clone(),
        cache: job.cache.clone(),
    }
}

fn version() -> String {
    cache::ngspice_version().unwrap()
}

fn here() -> PathBuf {
    std::env::current_dir().unwrap()
}

fn entries(cache: &Path) -> Vec<String> {
    let Ok(found) = std::fs::read_dir(cache) else { return Vec::new() };
    found.flatten().map(|entry| entry.file_name().to_string_lossy().into_owned()).collect()
}

#[test]
fn first_run_fills_then_hits() {
    let (_, job) = case("fills");
    let cache_folder = job.cache.clone().unwrap();
    println!("ngspice version: {}", version());

    // run and fill
    println!("first run");
    assert!(!run_one(&job).unwrap(), "an empty cache hit");
    let key = cache::key(&job, &version(), &here()).unwrap();
    let entry = cache_folder.join(&key);
    println!("entry {}", entry.display());
    for name in ["deck.sp", "ngspice.log", "out.txt", "kit.txt"] {
        assert!(entry.join(name).is_file(), "entry lacks {name}");
    }
    assert_eq!(entries(&cache_folder), vec![key.clone()], "a temporary folder stayed behind");

    // mark the entry's log, then hit
    println!("second run");
    let log = entry.join("ngspice.log");
    let marked = format!("{}* copied from the cache\n", std::fs::read_to_string(&log).unwrap());
    std::fs::write(&log, &marked).unwrap();
    assert!(run_one(&job).unwrap(), "the same job missed");
    assert_eq!(std::fs::read_to_string(job.folder.join("ngspice.log")).unwrap(), marked, "ngspice ran again");
    assert_eq!(std::fs::read(job.folder.join("out.txt")).unwrap(), std::fs::read(entry.join("out.txt")).unwrap());
    assert_eq!(std::fs::read_to_string(job.folder.join("deck.sp")).unwrap(), job.deck);
}

#[test]
fn same_contents_under_another_root_hit() {
    println!("cache: the same contents under another root, and the same start-up file in another folder, hit");
    let (clean, first) = case("roots/clean");
    let (copy, second) = case("roots/copy");
    let version = version();

    // keys
    println!("keys under {} and {}", clean.display(), copy.display());
    let key = cache::key(&first, &version, &clean).unwrap();
    assert_eq!(key, cache::key(&second, &version, &copy).unwrap(), "another root missed");
    assert_ne!(cache::key(&first, &version, &here()).unwrap(), cache::key(&second, &version, &here()).unwrap(), "the root paths went unseen");

    // signoff runs each fault with its start-up folder under the fault's own run folder
    println!("the same start-up file in another folder");
    let moved = clean.join("faults/one/spice");
    std::fs::create_dir_all(&moved).unwrap();
    std::fs::copy(clean.join("init/.spiceinit"), moved.join(".spiceinit")).unwrap();
    let elsewhere = Job { environment: vec![("SPICE_USERINIT_DIR".into(), moved.display().to_string())], ..copy_of(&first) };
    assert_eq!(key, cache::key(&elsewhere, &version, &clean).unwrap(), "the same start-up file in another folder missed");
    let unset = Job { environment: vec![], ..copy_of(&first) };
    assert_ne!(key, cache::key(&unset, &version, &clean).unwrap(), "an unset SPICE_USERINIT_DIR hit");

    // fill under the clean root, copy the cache, look up under the other
    println!("fill the clean root's cache");
    let plain = Job { cache: None, ..copy_of(&first) };
    run_one(&plain).unwrap();
    cache::fill(first.cache.as_ref().unwrap(), &key, &first.folder).unwrap();
    common::copy_tree(first.cache.as_ref().unwrap(), second.cache.as_ref().unwrap());
    println!("look up under the copy");
    assert!(cache::lookup(second.cache.as_ref().unwrap(), &key, &second.folder).unwrap());
    assert!(second.folder.join("out.txt").is_file());
}

#[test]
fn changed_inputs_miss() {
    let (folder, job) = case("changes");
    let version = version();
    let base = cache::key(&job, &version, &folder).unwrap();
    let kit = folder.join("kit");
    let spiceinit = folder.join("init/.spiceinit");
    let changes: [(&str, PathBuf, &str); 4] = [
        ("netlist", kit.join("netlist.sp"), "r1 in out {rval}\nc1 out 0 {2*cval}\n"),
        ("header", kit.join("header.sp"), ".param rval=2k\n.include \"values.sp\"\n"),
        ("file the header includes", kit.join("values.sp"), ".param cval=2p\n"),
        (".spiceinit", spiceinit, "set num_threads=2\n"),
    ];

    // each file changed, then put back
    for (name, path, text) in changes {
        println!("change the {name}");
        let before = std::fs::read(&path).unwrap();
        std::fs::write(&path, text).unwrap();
        assert_ne!(cache::key(&job, &version, &folder).unwrap(), base, "a changed {name} hit");
        std::fs::write(&path, before).unwrap();
        assert_eq!(cache::key(&job, &version, &folder).unwrap(), base, "the {name} put back missed");
    }

    // version, files beside the deck, settings
    println!("change the version");
    assert_ne!(cache::key(&job, "ngspice-0", &folder).unwrap(), base);
    println!("change a file beside the deck");
    let other = Job { files: vec![("kit.txt".into(), "other".into())], ..copy_of(&job) };
    assert_ne!(cache::key(&other, &version, &folder).unwrap(), base);
    println!("set PDK");
    let mut other = copy_of(&job);
    other.environment.push(("PDK".into(), "nokit".into()));
    assert_ne!(cache::key(&other, &version, &folder).unwrap(), base);
}

#[test]
fn lib_sections_keyed() {
    let (folder, job) = case("sections");
    let kit = folder.join("kit");
    let models = "* corners\n.lib tt\n.include corner_tt.sp\n.endl tt\n.lib ss\n.include corner_ss.sp\n.lib other.lib slow\n.endl ss\n";
    std::fs::write(kit.join("models.lib"), models).unwrap();
    std::fs::write(kit.join("corner_tt.sp"), ".param cval=1p\n").unwrap();
    std::fs::write(kit.join("corner_ss.sp"), ".param cval=2p\n").unwrap();
    std::fs::write(kit.join("other.lib"), ".lib slow\n.param cval=3p\n.endl slow\n").unwrap();
    std::fs::write(kit.join("header.sp"), ".param rval=1k\n.lib 'models.lib' tt\n").unwrap();
    let version = version();
    let key = || cache::key(&job, &version, &folder);
    let base = key().unwrap();

    // ngspice reads every .include of a .lib file, but only the .lib lines of the section in use
    println!("change and remove a .lib file of another section");
    std::fs::write(kit.join("other.lib"), ".lib slow\n.param cval=4p\n.endl slow\n").unwrap();
    assert_eq!(key().unwrap(), base);
    std::fs::remove_file(kit.join("other.lib")).unwrap();
    assert_eq!(key().unwrap(), base);
    println!("run the section");
    assert!(!run_one(&job).unwrap());
    assert!(run_one(&job).unwrap());

    println!("change an .include of another section");
    std::fs::write(kit.join("corner_ss.sp"), ".param cval=5p\n").unwrap();
    let changed = key().unwrap();
    assert_ne!(changed, base);
    println!("change the section's own file");
    std::fs::write(kit.join("corner_tt.sp"), ".param cval=6p\n").unwrap();
    assert_ne!(key().unwrap(), changed);

    println!("name a section that the file lacks");
    std::fs::write(kit.join("header.sp"), ".param rval=1k\n.lib 'models.lib' ff\n").unwrap();
    let error = format!("{:#}", key().unwrap_err());
    println!("{error}");
    assert!(error.contains("models.lib") && error.contains("ff"));

    println!("name the other section");
    std::fs::write(kit.join("header.sp"), ".param rval=1k\n.lib 'models.lib' ss\n").unwrap();
    let error = format!("{:#}", key().unwrap_err());
    println!("{error}");
    assert!(error.contains("other.lib"));
}

#[test]
fn failed_run_leaves_no_entry() {
    let (folder, job) = case("failed");
    std::fs::write(folder.join("kit/netlist.sp"), "r1 in out {rval}\nc1 out 0 {cval}\nxbad in out no_such_cell\n").unwrap();
    println!("run a deck with an error");
    let error = run_one(&job).unwrap_err();
    println!("{error:#}");
    assert!(entries(job.cache.as_ref().unwrap()).is_empty(), "a failed run left an entry");
}

#[test]
fn missing_or_garbled_include_is_an_error() {
    let version = version();

    println!("missing header");
    let (folder, job) = case("missing");
    let header = folder.join("kit/header.sp");
    std::fs::remove_file(&header).unwrap();
    let error = format!("{:#}", cache::key(&job, &version, &folder).unwrap_err());
    println!("{error}");
    assert!(error.contains(header.to_str().unwrap()));
    assert!(run_one(&job).is_err());
    assert!(entries(job.cache.as_ref().unwrap()).is_empty());

    println!("missing file that the header includes");
    let (folder, job) = case("missing_nested");
    std::fs::remove_file(folder.join("kit/values.sp")).unwrap();
    let error = format!("{:#}", cache::key(&job, &version, &folder).unwrap_err());
    println!("{error}");
    assert!(error.contains("values.sp") && error.contains("header.sp line 2"));

    println!("garbled netlist");
    let (folder, job) = case("garbled");
    let netlist = folder.join("kit/netlist.sp");
    std::fs::write(&netlist, b"r1 in out {rval}\n\0\0\x01\nc1 out 0 {cval}\n").unwrap();
    let error = format!("{:#}", cache::key(&job, &version, &folder).unwrap_err());
    println!("{error}");
    assert!(error.contains(netlist.to_str().unwrap()) && error.contains("garbled"));

    println!("include line with an open quote");
    let (folder, mut job) = case("open_quote");
    job.deck = job.deck.replacen("header.sp\"", "header.sp", 1);
    let error = format!("{:#}", cache::key(&job, &version, &folder).unwrap_err());
    println!("{error}");
    assert!(error.contains("deck.sp line 2"));
}
