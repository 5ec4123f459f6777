// Kit layer

use crate::pad::Corner;
use anyhow::{anyhow, bail, Result};
use std::path::PathBuf;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kit {
    IhpSg13g2,
    Sky130A,
}

impl Kit {
    pub fn from_name(name: &str) -> Result<Kit> {
        match name {
            "ihp-sg13g2" => Ok(Kit::IhpSg13g2),
            "sky130A" => Ok(Kit::Sky130A),
            other => bail!("unknown kit {other}; the kits are ihp-sg13g2 and sky130A"),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Kit::IhpSg13g2 => "ihp-sg13g2",
            Kit::Sky130A => "sky130A",
        }
    }

    pub fn manufacturer(&self) -> &'static str {
        match self {
            Kit::IhpSg13g2 => "IHP (ihp-sg13g2 open PDK)",
            Kit::Sky130A => "SkyWater (sky130A open PDK)",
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
            Kit::Sky130A => &[
                "Device models: libs.tech/combined, with the one esd_nfet_g5v0d10v5",
                "of w = 5.4 um, l = 0.6 um built from the kit's libs.ref bin, which",
                "the combined models do not cover.",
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
            Kit::Sky130A => String::new(),
        }
    }

    /// The kit's drive strength study, a second simulation of the pads' sink and source currents.
    pub fn drive_study(&self) -> Result<Option<PathBuf>> {
        match self {
            Kit::IhpSg13g2 => Ok(Some(Kit::root()?.join("ihp-sg13g2/libs.ref/sg13g2_io/doc/DriveStrengthSim.html"))),
            Kit::Sky130A => Ok(None),
        }
    }

    /// The drive strength study's corner that a process corner matches.
    pub fn study_corner(&self, process: &str) -> Option<&'static str> {
        match (self, process) {
            (Kit::IhpSg13g2, "tt") => Some("NOM"),
            (Kit::IhpSg13g2, "ss") => Some("SLOW"),
            (Kit::IhpSg13g2, "ff") => Some("FAST"),
            _ => None,
        }
    }

    pub fn check_corner(&self, process: &str, res: &str) -> Result<()> {
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
            bail!("process {process} is not one of tt, ss, ff, sf, fs");
        }
        let known: &[&str] = match self {
            Kit::IhpSg13g2 => &["typ", "bcs", "wcs"],
            Kit::Sky130A => &["typ"],
        };
        if !known.contains(&res) {
            bail!("res {res} is not one of {}", known.join(", "));
        }
        Ok(())
    }

    /// The netlist that one column's decks include: the kit's file, or for sky130A the file built
    /// for the combined models at that column's process, under build/netlists/COLUMN/.
    pub fn column_netlist(&self, netlist: &std::path::Path, cell: &str, corner: &Corner, build: &std::path::Path) -> Result<PathBuf> {
        match self {
            Kit::IhpSg13g2 => Ok(netlist.to_path_buf()),
            Kit::Sky130A => {
                let sources = crate::sky130::Sources::new(&Kit::root()?, netlist, &corner.process);
                let text = crate::sky130::generate(&sources, cell, &corner.process)?;
                let path = build.join("netlists").join(&corner.column).join(format!("{cell}.spice"));
                std::fs::create_dir_all(path.parent().unwrap())?;
                std::fs::write(&path, text)?;
                Ok(path.canonicalize()?)
            }
        }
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
            Kit::Sky130A => {
                let root = Kit::root().map(|root| root.display().to_string()).unwrap_or_default();
                vec![format!(".lib \"{root}/sky130A/libs.tech/combined/sky130.lib.spice\" {}", corner.process)]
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
            Kit::Sky130A => {
                // The kit's hsa mode solves every DC sweep point from scratch, many times the
                // time of spe, which reads the same models to the same values.
                let init = std::env::temp_dir().join("wedge-ibis-sky130A");
                std::fs::create_dir_all(&init)?;
                std::fs::write(init.join(".spiceinit"), "set ngbehavior=spe\nset ng_nomodcheck\nset num_threads=1\n")?;
                Ok(vec![
                    ("PDK_ROOT".into(), root.display().to_string()),
                    ("PDK".into(), "sky130A".into()),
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_diode_setup_only_where_an_instance_uses_it() {
        println!("transient setup: a dantenna instance gives the altermod lines, a commented-out one or none gives none, sky130A gives none");
        let instance = ".subckt p a b\nxd1 a b dantenna l=1u w=1u\n.ends p\n";
        let setup = Kit::IhpSg13g2.transient_setup(instance);
        assert_eq!(setup, "altermod darea tt = 0\naltermod dperim tt = 0");
        assert_eq!(Kit::IhpSg13g2.transient_setup(&instance.replace("xd1", "*xd1")), "");
        assert_eq!(Kit::IhpSg13g2.transient_setup(&instance.replace("xd1", "  * xd1")), "");
        assert_eq!(Kit::IhpSg13g2.transient_setup(&instance.replace("dantenna", "dpantenna")), "");
        assert_eq!(Kit::IhpSg13g2.transient_setup(&instance.replace("dantenna", "DANTENNA")), setup);
        assert_eq!(Kit::Sky130A.transient_setup(instance), "");
    }
}
