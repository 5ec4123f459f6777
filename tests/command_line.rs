// Command line: help, version and unknown words

mod common;

const STAGES: [&str; 6] = ["plan", "build", "simulate", "extract", "play", "verify"];

#[test]
fn help_on_the_command_and_every_stage() {
    println!("--help and -h print usage and exit 0, on the command and on each stage");
    for flag in ["--help", "-h"] {
        let outcome = common::wedge(&[flag]);
        println!("  wedge-ibis {flag}: exit ok {}", outcome.success);
        assert!(outcome.success, "{}", outcome.stderr);
        assert!(outcome.stdout.contains("Usage: wedge-ibis"), "{}", outcome.stdout);
        for stage in STAGES {
            assert!(outcome.stdout.contains(stage), "the usage names no {stage}:\n{}", outcome.stdout);
            let outcome = common::wedge(&[stage, flag]);
            println!("  wedge-ibis {stage} {flag}: exit ok {}", outcome.success);
            assert!(outcome.success, "{stage} {flag}: {}", outcome.stderr);
            assert!(outcome.stdout.contains(&format!("Usage: wedge-ibis {stage}")), "{}", outcome.stdout);
        }
    }
    let outcome = common::wedge(&["verify", "--help"]);
    for flag in ["--bench", "--ibs", "--column", "--signoff", "--jobs", "--build"] {
        assert!(outcome.stdout.contains(flag), "verify --help does not name {flag}:\n{}", outcome.stdout);
    }
}

#[test]
fn version() {
    println!("--version prints the crate's version");
    let outcome = common::wedge(&["--version"]);
    println!("  {}", outcome.stdout.trim());
    assert!(outcome.success);
    assert_eq!(outcome.stdout.trim(), format!("wedge-ibis {}", env!("CARGO_PKG_VERSION")));
}

#[test]
fn unknown_words_are_errors_that_name_them() {
    println!("an unknown flag, subcommand or bench, a zero or garbled --jobs and a missing input fail, naming what is wrong");
    let cases: [(&[&str], &str); 8] = [
        (&["--frobnicate"], "--frobnicate"),
        (&["frobnicate"], "frobnicate"),
        (&["build", "pads/sg13g2_iopadinout4ma.toml", "--frobnicate"], "--frobnicate"),
        (&["verify", "pads/sg13g2_iopadinout4ma.toml", "--bench", "quick", "--colum", "typ"], "--colum"),
        (&["build", "pads/sg13g2_iopadinout4ma.toml", "--jobs", "0"], "--jobs"),
        (&["build", "pads/sg13g2_iopadinout4ma.toml", "--jobs", "two"], "--jobs"),
        (&["extract"], "<INPUT>"),
        (&["verify", "pads/sg13g2_iopadinout4ma.toml", "--bench", "nobench"], "nobench"),
    ];
    for (arguments, named) in cases {
        let outcome = common::wedge(arguments);
        let first = outcome.stderr.lines().find(|line| line.starts_with("error")).unwrap_or_default();
        println!("  wedge-ibis {}: {first}", arguments.join(" "));
        assert!(!outcome.success, "wedge-ibis {} passed", arguments.join(" "));
        assert!(outcome.stderr.contains(named), "wedge-ibis {}: the error does not name {named}:\n{}", arguments.join(" "), outcome.stderr);
    }
    println!("  no arguments at all: usage on stderr, non-zero exit");
    let outcome = common::wedge(&[]);
    assert!(!outcome.success && outcome.stderr.contains("Usage: wedge-ibis"));
}
