// Plan command

use std::process::Command;

fn plan(pad: &str) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_wedge-ibis")).args(["plan", pad]).env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())).output().unwrap()
}

#[test]
fn one_job_for_each_column() {
    println!("plan lists one characterisation job for each of typ, min and max, in that order");
    let done = plan("pads/sg13g2_iopadinout4ma.toml");
    assert!(done.status.success());
    let text = String::from_utf8(done.stdout).unwrap();
    let columns: Vec<&str> = text.lines().map(|line| line.split_whitespace().next().unwrap()).collect();
    assert_eq!(columns, ["typ", "min", "max"]);
    assert!(text.lines().all(|line| line.contains("characterise build/runs/sg13g2_iopadinout4ma/")));
}

#[test]
fn missing_pad_description_fails() {
    println!("plan of a missing pad description fails and names it");
    let done = plan("tests/cases/nosuch.toml");
    assert!(!done.status.success());
    assert!(String::from_utf8(done.stderr).unwrap().contains("tests/cases/nosuch.toml"));
}
