// ihp-sg13g2 kit

use super::Corner;
use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

pub const MANUFACTURER: &str = "IHP (ihp-sg13g2 open PDK)";

pub const MODEL_NOTES: &[&str] = &[
    "The ESD diodes (dantenna, dpantenna) use a kit model made for reverse",
    "bias, whose notes say that the forward bipolar effect is not modelled.",
    "Clamp currents above a few milliamperes are therefore an estimate of",
    "the kit model only.",
];

pub const RES_CORNERS: &[&str] = &["typ", "bcs", "wcs"];

/// In this kit release ngspice puts the breakdown knee of the dantenna models' area and perimeter
/// diodes above zero bias, so their current and diffusion charge jump at -3 n Vt, and a
/// transient, or the transient fallback of an operating point, stalls there. Zero transit time
/// leaves every DC value as it was; AC keeps the kit's models. ngspice loads the models only
/// where a netlist uses them, and altermod of a model it has not loaded is an error.
pub fn transient_setup(netlist: &str) -> String {
    if uses(netlist, "dantenna") { "altermod darea tt = 0\naltermod dperim tt = 0".to_string() } else { String::new() }
}

/// Whether an element line of a netlist names `model`; comments do not count.
fn uses(netlist: &str, model: &str) -> bool {
    netlist.lines().filter(|line| !line.trim_start().starts_with('*')).any(|line| line.split_whitespace().any(|word| word.eq_ignore_ascii_case(model)))
}

/// The kit's drive strength study of its IO cells.
pub fn drive_study(root: &Path) -> PathBuf {
    root.join("ihp-sg13g2/libs.ref/sg13g2_io/doc/DriveStrengthSim.html")
}

/// The drive strength study's corner that a process corner matches.
pub fn study_corner(process: &str) -> Option<&'static str> {
    match process {
        "tt" => Some("NOM"),
        "ss" => Some("SLOW"),
        "ff" => Some("FAST"),
        _ => None,
    }
}

/// The kit's corner library sections of one column.
pub fn model_lines(corner: &Corner) -> Vec<String> {
    let diode = if corner.process == "ss" || corner.process == "ff" { corner.process.as_str() } else { "tt" };
    vec![
        format!(".lib cornerMOSlv.lib mos_{}", corner.process),
        format!(".lib cornerMOShv.lib mos_{}", corner.process),
        format!(".lib cornerRES.lib res_{}", corner.res),
        format!(".lib cornerDIO.lib dio_{diode}"),
    ]
}

/// With PDK unset the kit's .spiceinit loads another kit's paths.
pub fn environment(root: &Path) -> Result<Vec<(String, String)>> {
    let init = root.join("ihp-sg13g2/libs.tech/ngspice");
    if !init.join(".spiceinit").is_file() {
        bail!("{} has no .spiceinit", init.display());
    }
    Ok(vec![
        ("PDK_ROOT".into(), root.display().to_string()),
        ("PDK".into(), "ihp-sg13g2".into()),
        ("SPICE_USERINIT_DIR".into(), init.display().to_string()),
    ])
}
