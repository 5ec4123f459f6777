// Plan command

use std::process::Command;

fn plan(pad: &str) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_wedge-ibis")).args(["plan", pad]).env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())).output().unwrap()
}

#[test]
fn three_jobs_for_each_column() {
    println!("plan lists the rising and falling waveform jobs of each of typ, min and max, then their sweeps and C_comp jobs, in that order");
    let done = plan("pads/sg13g2_iopadinout4ma.toml");
    assert!(done.status.success());
    let text = String::from_utf8(done.stdout).unwrap();
    let jobs: Vec<(&str, &str)> = text.lines().map(|line| { let words: Vec<&str> = line.split_whitespace().collect(); (words[0], words[1]) }).collect();
    assert_eq!(
        jobs,
        [("typ", "rising"), ("typ", "falling"), ("min", "rising"), ("min", "falling"), ("max", "rising"), ("max", "falling"), ("typ", "characterise"), ("min", "characterise"), ("max", "characterise")]
    );
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words[2], format!("build/runs/sg13g2_iopadinout4ma/{}/{}", words[0], words[1]));
    }
}

#[test]
fn missing_pad_description_fails() {
    println!("plan of a missing pad description fails and names it");
    let done = plan("tests/cases/nosuch.toml");
    assert!(!done.status.success());
    assert!(String::from_utf8(done.stderr).unwrap().contains("tests/cases/nosuch.toml"));
}
