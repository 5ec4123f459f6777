// Plan command

use std::process::Command;

fn plan(pad: &str) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_wedge-ibis")).args(["plan", pad]).env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())).output().unwrap()
}

#[test]
fn one_job_for_each_column() {
    println!("plan lists the driver-off, low and high runs and the rising and falling waveforms of typ, min and max, then the C_comp parts run of each, in that order");
    let done = plan("pads/sg13g2_iopadinout4ma.toml");
    assert!(done.status.success());
    let text = String::from_utf8(done.stdout).unwrap();
    let jobs: Vec<String> = text.lines().map(|line| line.split_whitespace().take(2).collect::<Vec<_>>().join(" ")).collect();
    let mut wanted = Vec::new();
    for part in ["off", "low", "high", "rising", "falling", "ccomp_parts"] {
        for column in ["typ", "min", "max"] {
            wanted.push(format!("{column} {part}"));
        }
    }
    assert_eq!(jobs, wanted);
    for (line, folder) in text.lines().zip(["off", "low", "high", "rising", "falling", "ccomp_parts"].iter().flat_map(|folder| [folder; 3])) {
        assert!(line.contains("build/runs/sg13g2_iopadinout4ma/") && line.ends_with(&format!("/{folder}")), "{line}");
    }
}

#[test]
fn missing_pad_description_fails() {
    println!("plan of a missing pad description fails and names it");
    let done = plan("tests/cases/nosuch.toml");
    assert!(!done.status.success());
    assert!(String::from_utf8(done.stderr).unwrap().contains("tests/cases/nosuch.toml"));
}

#[test]
fn operating_points_ahead_of_their_columns() {
    println!("plan lists the operating points of the sky130 columns that start from nodesets (min and max) ahead of the characterisation runs of the three columns");
    let done = plan("pads/sky130_fd_io__top_gpiov2.toml");
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let text = String::from_utf8(done.stdout).unwrap();
    let jobs: Vec<(&str, &str)> = text.lines().map(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        (words[0], words[1])
    }).collect();
    let mut wanted = vec![("min", "operating_point"), ("max", "operating_point")];
    for part in ["off", "low", "high", "rising", "falling", "ccomp_parts"] {
        for column in ["typ", "min", "max"] {
            wanted.push((column, part));
        }
    }
    assert_eq!(jobs, wanted);
}
