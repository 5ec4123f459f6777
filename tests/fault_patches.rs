// Fault patches against the writer

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

/// The tracked source files of the crate, as the working tree holds them, in a fresh folder.
fn clean_copy(name: &str) -> PathBuf {
    let folder = std::fs::canonicalize(common::fresh(name)).unwrap();
    let listing = Command::new("git")
        .args(["ls-files", "-z", "src", "examples", "Cargo.toml", "Cargo.lock"])
        .current_dir(ROOT)
        .output()
        .expect("cannot start git");
    assert!(listing.status.success(), "git ls-files: {}", String::from_utf8_lossy(&listing.stderr));
    let mut count = 0;
    for path in String::from_utf8(listing.stdout).unwrap().split('\0').filter(|path| !path.is_empty()) {
        // skip a tracked file that the working tree has removed
        let from = Path::new(ROOT).join(path);
        if !from.exists() {
            continue;
        }
        let to = folder.join(path);
        std::fs::create_dir_all(to.parent().unwrap()).unwrap();
        std::fs::copy(&from, &to).unwrap();
        count += 1;
    }
    assert!(folder.join("src/ibis/writer.rs").exists(), "no src/ibis/writer.rs in {}", folder.display());
    println!("  {count} files copied to {}", folder.display());
    folder
}

/// `git apply --check` of one patch in a copy, with the stderr of git on failure.
/// The copy sits inside the project's own work tree, where git would take the patch paths
/// from the top of that tree and skip them all. The ceiling keeps git out of that repository.
fn check(copy: &Path, patch: &Path) -> Result<(), String> {
    let output = Command::new("git")
        .args(["apply", "--check"])
        .arg(patch)
        .current_dir(copy)
        .env("GIT_CEILING_DIRECTORIES", copy.parent().unwrap())
        .env_remove("GIT_DIR")
        .env_remove("GIT_WORK_TREE")
        .output()
        .expect("cannot start git");
    if output.status.success() {
        Ok(())
    } else {
        Err(String::from_utf8_lossy(&output.stderr).trim().to_string())
    }
}

fn patches() -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = std::fs::read_dir(Path::new(ROOT).join("tests/faults"))
        .expect("no tests/faults")
        .flatten()
        .map(|entry| entry.path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "patch"))
        .collect();
    found.sort();
    found
}

#[test]
fn every_fault_patch_applies() {
    println!("git apply --check: every patch under tests/faults/ applies to a clean copy of the crate");
    let patches = patches();
    assert!(!patches.is_empty(), "tests/faults/ holds no patch");
    let copy = clean_copy("fault_patches/clean");
    let mut failed = Vec::new();
    for patch in &patches {
        let name = patch.file_name().unwrap().to_string_lossy();
        match check(&copy, patch) {
            Ok(()) => println!("  {name}: applies"),
            Err(error) => {
                println!("  {name}: does not apply\n{error}");
                failed.push(name.into_owned());
            }
        }
    }
    assert!(failed.is_empty(), "patches that do not apply: {}", failed.join(", "));
}

#[test]
fn altered_patch_fails_the_check() {
    println!("git apply --check: a fault patch with one context line altered does not apply");
    let patches = patches();
    let original = patches.first().expect("tests/faults/ holds no patch");
    let copy = clean_copy("fault_patches/altered");

    // alter the first context line of the first hunk
    let text = std::fs::read_to_string(original).unwrap();
    let mut in_hunk = false;
    let mut altered = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        if line.starts_with("@@") {
            in_hunk = true;
        } else if in_hunk && !altered && line.starts_with(' ') {
            lines.push(format!("{line} // altered"));
            altered = true;
            continue;
        }
        lines.push(line.to_string());
    }
    assert!(altered, "{} has no context line", original.display());
    let broken = copy.join(format!("altered_{}", original.file_name().unwrap().to_string_lossy()));
    std::fs::write(&broken, lines.join("\n") + "\n").unwrap();

    check(&copy, original).expect("the unaltered patch must apply");
    let error = check(&copy, &broken).err().expect("the altered patch passed git apply --check");
    println!("  {}: caught\n{error}", broken.file_name().unwrap().to_string_lossy());
    assert!(error.contains("src/ibis/writer.rs"), "{error}");
}
