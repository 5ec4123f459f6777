// Kit layer

pub mod ihp;
pub mod sky130;

use anyhow::{anyhow, bail, Result};
use std::path::PathBuf;

/// One IBIS column's kit corner.
#[derive(Debug, Clone)]
pub struct Corner {
    pub column: String,
    pub process: String,
    pub res: String,
    pub pad_supply: f64,
    pub core_supply: f64,
    pub temp: f64,
    /// Whether the column's decks start from nodesets of one operating point, where ngspice
    /// would otherwise fall back to its transient operating point at every analysis.
    pub nodeset: bool,
}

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
            Kit::IhpSg13g2 => ihp::MANUFACTURER,
            Kit::Sky130A => sky130::MANUFACTURER,
        }
    }

    /// Caveats of the kit's device models, for the .ibs notes.
    pub fn model_notes(&self) -> &'static [&'static str] {
        match self {
            Kit::IhpSg13g2 => ihp::MODEL_NOTES,
            Kit::Sky130A => sky130::MODEL_NOTES,
        }
    }

    /// .control lines ahead of the DC sweeps and transients, after any AC, for the pad's SPICE
    /// text `netlist`.
    pub fn transient_setup(&self, netlist: &str) -> String {
        match self {
            Kit::IhpSg13g2 => ihp::transient_setup(netlist),
            Kit::Sky130A => String::new(),
        }
    }

    /// The kit's drive strength study, a second simulation of the pads' sink and source currents.
    pub fn drive_study(&self) -> Result<Option<PathBuf>> {
        match self {
            Kit::IhpSg13g2 => Ok(Some(ihp::drive_study(&Kit::root()?))),
            Kit::Sky130A => Ok(None),
        }
    }

    /// The drive strength study's corner that a process corner matches.
    pub fn study_corner(&self, process: &str) -> Option<&'static str> {
        match self {
            Kit::IhpSg13g2 => ihp::study_corner(process),
            Kit::Sky130A => None,
        }
    }

    pub fn check_corner(&self, process: &str, res: &str) -> Result<()> {
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
            bail!("process {process} is not one of tt, ss, ff, sf, fs");
        }
        let known: &[&str] = match self {
            Kit::IhpSg13g2 => ihp::RES_CORNERS,
            Kit::Sky130A => sky130::RES_CORNERS,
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
            Kit::Sky130A => sky130::column_netlist(&Kit::root()?, netlist, cell, corner, build),
        }
    }

    pub fn root() -> Result<PathBuf> {
        std::env::var("PDK_ROOT").map(PathBuf::from).map_err(|_| anyhow!("PDK_ROOT is not set"))
    }

    /// The lines that load the device models of one column.
    pub fn model_lines(&self, corner: &Corner) -> Result<Vec<String>> {
        match self {
            Kit::IhpSg13g2 => Ok(ihp::model_lines(corner)),
            Kit::Sky130A => sky130::model_lines(&Kit::root()?, corner),
        }
    }

    /// ngspice's environment.
    pub fn environment(&self) -> Result<Vec<(String, String)>> {
        let root = Kit::root()?;
        match self {
            Kit::IhpSg13g2 => ihp::environment(&root),
            Kit::Sky130A => sky130::environment(&root),
        }
    }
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
