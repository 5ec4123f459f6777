// On-die termination clamp split

mod common;

use common::text;
use std::sync::OnceLock;
use wedge_ibis::ibis::Model;
use wedge_ibis::pad::COLUMNS;

// termination of tests/cases/odt.spi
const R_POWER: f64 = 3887.0;
const R_GROUND: f64 = 4241.0;
const SUPPLY: f64 = 1.8;

fn divider(vpad: f64) -> f64 {
    (vpad - SUPPLY) / R_POWER + vpad / R_GROUND
}

static MODEL: OnceLock<Model> = OnceLock::new();

fn model() -> &'static Model {
    MODEL.get_or_init(|| {
        let folder = common::fresh("odt");
        let pad = common::pad_copy("odt", &folder, "odt", str::to_string);
        let build = folder.join("build");
        let outcome = common::wedge(&["build", text(&pad), "--build", text(&build)]);
        assert!(outcome.success, "build failed:\n{}", outcome.stderr);
        common::read_ibs(&build.join("ibis/odt.ibs")).models[0].clone()
    })
}

#[test]
fn clamps_add_up_to_the_divider() {
    println!("odt: [GND Clamp] at V plus [POWER Clamp] at 1.8 V - V equal the 3887 and 4241 ohm divider, on and off the table points");
    let model = model();
    assert_eq!(model.voltage_range, [SUPPLY; 3]);

    // an off-grid step, then every table point of either clamp
    let mut volts: Vec<f64> = (0..=739).map(|i| -1.8 + i as f64 * 0.0073).collect();
    volts.extend(&model.gnd_clamp.volts);
    volts.extend(model.power_clamp.volts.iter().map(|vtable| SUPPLY - vtable));
    let mut worst = (0.0, 0.0);
    for column in 0..3 {
        for &vpad in &volts {
            let sum = model.gnd_clamp.at(column, vpad) + model.power_clamp.at(column, SUPPLY - vpad);
            let expected = divider(vpad);
            let miss = (sum - expected).abs();
            let allowed = (1e-3 * expected.abs()).max(1e-9);
            assert!(miss <= allowed, "{} column at {vpad:.4} V: clamps give {sum:e} A, divider {expected:e} A", COLUMNS[column]);
            if miss / allowed > worst.1 {
                worst = (vpad, miss / allowed);
            }
        }
    }
    println!("  {} voltages in each column, worst at {:.4} V with {:.3} of the allowed miss", volts.len(), worst.0, worst.1);

    // zero-current point and slope of the sum
    let sum = |vpad: f64| model.gnd_clamp.at(0, vpad) + model.power_clamp.at(0, SUPPLY - vpad);
    let (low, high) = (sum(0.9), sum(1.0));
    let zero = 0.9 - low * 0.1 / (high - low);
    let slope = 0.1 / (high - low);
    println!("  zero current at {zero:.4} V, {slope:.1} ohm");
    assert!((zero - 0.939).abs() < 0.0005 && (slope - 2028.0).abs() < 1.0);
}

#[test]
fn clamp_tables_end_in_zero_rows() {
    println!("odt: each clamp table ends in two rows of exactly zero current in every column");
    let model = model();
    for (name, table) in [("GND Clamp", &model.gnd_clamp), ("POWER Clamp", &model.power_clamp)] {
        let count = table.volts.len();
        println!("  [{name}] {count} rows, last two at {} V and {} V", table.volts[count - 2], table.volts[count - 1]);
        for column in 0..3 {
            assert_eq!(&table.amps[column][count - 2..], &[0.0, 0.0], "[{name}] {} column", COLUMNS[column]);
        }
    }
}
