// Driver-high sweep through ngspice's transient operating-point fallback

mod common;

use common::rc::{R_ON, R_PULLUP};
use std::process::Command;
use wedge_ibis::pad::Pad;
use wedge_ibis::simulate::{deck, part_folder, sweep_range, Part, SWEEP_STEP};
use wedge_ibis::spice::output::read_split_sweep;
use wedge_ibis::spice::Source;

#[test]
fn driver_high_sweep_through_the_transient_fallback() {
    println!("rdpad with a current source into a capacitor-only node, which no DC method can solve: every operating point falls back to ngspice's transient method, and the driver-high sweep still holds driver-high currents");
    let folder = common::fresh("fallback");
    let netlist = std::fs::read_to_string("tests/cases/rdpad.spi").unwrap();
    let forced = netlist.replace(".ends rdpad", "* a node with no DC path, charged by a current source\nifloat iovss nfloat dc 1u\ncfloat nfloat iovss 1p\n\n.ends rdpad");
    assert_ne!(forced, netlist);
    let path = std::path::absolute(folder.join("rdpad.spi")).unwrap();
    std::fs::write(&path, forced).unwrap();
    let pad_file = common::pad_copy("rdpad", &folder, "rdpad", |text| {
        text.lines().map(|line| if line.starts_with("netlist =") { format!("netlist = \"{}\"", path.display()) } else { line.to_string() }).collect::<Vec<_>>().join("\n")
    });
    // the characterisation deck of each column, run by ngspice itself: the floating node's
    // singular-matrix warnings would fail the product's own run
    let pad = Pad::load(&pad_file).unwrap();
    let build = folder.join("build");
    for corner in &pad.corners {
        for part in [Part::Low, Part::High] {
            let run = part_folder(&build, &pad, &corner.column, part);
            std::fs::create_dir_all(&run).unwrap();
            // With ngspice's dynamic gmin stepping the floating node settles at a huge voltage after
            // the first point, so gmin and source stepping are switched off here to send every
            // point through the transient fallback.
            let rendered = deck(&pad, corner, &Source::Own { netlist: pad.netlist.clone() }, part).unwrap();
            let deck = rendered.replace("gminsteps=1 srcsteps=1", "gminsteps=0 srcsteps=0");
            assert_ne!(deck, rendered, "the deck holds no stepping limits to switch off");
            std::fs::write(run.join("deck.sp"), deck).unwrap();
            let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&run).envs(pad.kit.environment().unwrap()).output().expect("cannot start ngspice");
            std::fs::write(run.join("ngspice.log"), [output.stdout, output.stderr].concat()).unwrap();
            assert!(output.status.success(), "ngspice failed in {}", run.display());
        }
    }

    let (start, stop) = sweep_range(&pad);
    for (column, corner) in pad.corners.iter().enumerate() {
        let run = part_folder(&build, &pad, &corner.column, Part::High);
        let log = std::fs::read_to_string(run.join("ngspice.log")).unwrap();
        let fallbacks = log.matches("Transient op started").count();
        let (volts, high) = read_split_sweep(&run, "high", start, stop, SWEEP_STEP).unwrap();
        let (_, low) = read_split_sweep(&part_folder(&build, &pad, &corner.column, Part::Low), "low", start, stop, SWEEP_STEP).unwrap();
        let at_zero = volts.iter().position(|v| v.abs() < 1e-9).unwrap();
        let hand = -corner.pad_supply / (R_PULLUP + 2.0 * R_ON);
        println!(
            "  {}: {fallbacks} transient operating points; at 0 V driver high {:.4} mA (pullup alone {:.4} mA), driver low {:.4} mA",
            corner.column,
            high[at_zero] * 1e3,
            hand * 1e3,
            low[at_zero] * 1e3
        );
        assert!(fallbacks >= volts.len(), "column {column}: only {fallbacks} fallbacks for {} sweep points", volts.len());
        assert!((high[at_zero] - hand).abs() < 0.01 * hand.abs(), "the driver-high sweep does not hold the pullup current");
        assert!(low[at_zero].abs() < 0.01 * hand.abs());
    }
}
