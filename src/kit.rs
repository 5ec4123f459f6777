// Kit layer

use crate::pad::Corner;
use anyhow::{anyhow, bail, Result};
use std::path::PathBuf;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kit {
    IhpSg13g2,
}

impl Kit {
    pub fn from_name(name: &str) -> Result<Kit> {
        match name {
            "ihp-sg13g2" => Ok(Kit::IhpSg13g2),
            "sky130A" => bail!("kit sky130A is not built yet (see signoff/pending)"),
            other => bail!("unknown kit {other}; the kits are ihp-sg13g2"),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Kit::IhpSg13g2 => "ihp-sg13g2",
        }
    }

    pub fn manufacturer(&self) -> &'static str {
        match self {
            Kit::IhpSg13g2 => "IHP (ihp-sg13g2 open PDK)",
        }
    }

    /// Caveats of the kit's device models, for the .ibs notes.
    pub fn model_notes(&self) -> &'static [&'static str] {
        match self {
            Kit::IhpSg13g2 => &[
                "The ESD diodes (dantenna, dpantenna) use a kit model made for reverse",
                "bias, whose notes say that the forward bipolar effect is not modelled.",
                "Clamp currents above a few milliamperes are therefore an estimate of",
                "the kit model only.",
            ],
        }
    }

    /// .control lines ahead of the DC sweeps and transients, after any AC. In this kit release
    /// ngspice puts the breakdown knee of the dantenna models' area and perimeter diodes above
    /// zero bias, so their current and diffusion charge jump at -3 n Vt, and a transient, or the
    /// transient fallback of an operating point, stalls there. Zero transit time leaves every DC
    /// value as it was; AC keeps the kit's models.
    /// `netlist` is the pad's SPICE text; ngspice loads the models only where a netlist uses them,
    /// and altermod of a model it has not loaded is an error.
    pub fn transient_setup(&self, netlist: &str) -> String {
        match self {
            Kit::IhpSg13g2 if uses(netlist, "dantenna") => "altermod darea tt = 0\naltermod dperim tt = 0".to_string(),
            Kit::IhpSg13g2 => String::new(),
        }
    }

    /// The kit's drive strength study, a second simulation of the pads' sink and source currents,
    /// and the study corner that each process corner matches.
    pub fn drive_study(&self) -> Result<Option<(PathBuf, fn(&str) -> Option<&'static str>)>> {
        match self {
            Kit::IhpSg13g2 => {
                let path = Kit::root()?.join("ihp-sg13g2/libs.ref/sg13g2_io/doc/DriveStrengthSim.html");
                let corner: fn(&str) -> Option<&'static str> = |process| match process {
                    "tt" => Some("NOM"),
                    "ss" => Some("SLOW"),
                    "ff" => Some("FAST"),
                    _ => None,
                };
                Ok(Some((path, corner)))
            }
        }
    }

    pub fn check_corner(&self, process: &str, res: &str) -> Result<()> {
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
            bail!("process {process} is not one of tt, ss, ff, sf, fs");
        }
        if !["typ", "bcs", "wcs"].contains(&res) {
            bail!("res {res} is not one of typ, bcs, wcs");
        }
        Ok(())
    }

    pub fn root() -> Result<PathBuf> {
        std::env::var("PDK_ROOT").map(PathBuf::from).map_err(|_| anyhow!("PDK_ROOT is not set"))
    }

    /// The .lib lines that load the device models of one column.
    pub fn model_lines(&self, corner: &Corner) -> Vec<String> {
        match self {
            Kit::IhpSg13g2 => {
                let diode = if corner.process == "ss" || corner.process == "ff" { corner.process.as_str() } else { "tt" };
                vec![
                    format!(".lib cornerMOSlv.lib mos_{}", corner.process),
                    format!(".lib cornerMOShv.lib mos_{}", corner.process),
                    format!(".lib cornerRES.lib res_{}", corner.res),
                    format!(".lib cornerDIO.lib dio_{diode}"),
                ]
            }
        }
    }

    /// ngspice's environment. With PDK unset the kit's .spiceinit loads another kit's paths.
    pub fn environment(&self) -> Result<Vec<(String, String)>> {
        let root = Kit::root()?;
        match self {
            Kit::IhpSg13g2 => {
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
        }
    }
}

/// Whether an element line of a netlist names `model`; comments do not count.
fn uses(netlist: &str, model: &str) -> bool {
    netlist.lines().filter(|line| !line.trim_start().starts_with('*')).any(|line| line.split_whitespace().any(|word| word.eq_ignore_ascii_case(model)))
}
