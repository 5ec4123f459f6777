// sky130 GPIO pad description

use std::path::Path;
use wedge_ibis::pad::{Pad, Role};

#[test]
fn description_loads_with_every_port() {
    println!("sky130: the gpiov2 description gives all 39 ports a role and the strong mode's static levels");
    let pad = Pad::load(Path::new("pads/sky130_fd_io__top_gpiov2.toml")).unwrap();
    assert_eq!(pad.ports.len(), 39);
    assert_eq!(pad.port(Role::Enable).name, "OE_N");
    assert!(!pad.models[0].enable_high);
    let open: Vec<&str> = pad.ports.iter().filter(|port| port.role == Role::Open).map(|port| port.name.as_str()).collect();
    for name in ["PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H", "AMUXBUS_A", "AMUXBUS_B"] {
        assert!(open.contains(&name), "{name} is not open");
    }
    assert_eq!(pad.ibis_stem, "sky130_gpiov2");
}

#[test]
fn dm_level_the_pad_lacks_names_the_port() {
    println!("sky130: DM given a level the pad lacks is an error naming the port");
    let text = std::fs::read_to_string("pads/sky130_fd_io__top_gpiov2.toml").unwrap();
    let bad = text.replacen("\"DM[1]\" = \"core\"", "\"DM[1]\" = \"half\"", 1);
    assert_ne!(bad, text);
    let error = Pad::parse(Path::new("pads/sky130_fd_io__top_gpiov2.toml"), &bad).unwrap_err().to_string();
    assert!(error.contains("DM[1]") && error.contains("half"), "{error}");
}
