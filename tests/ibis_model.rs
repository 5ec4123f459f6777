// IBIS writer, reader, rules and tables

use std::path::Path;
use wedge_ibis::extract::tables::{round_uv, Sweep};
use wedge_ibis::extract::{build_model, check_model, ColumnRun};
use wedge_ibis::ibis::{reader, rules, writer, IbisFile, IvTable, Model, Pin, Ramp};
use wedge_ibis::pad::{Pad, COLUMNS};
use wedge_ibis::simulate::{sweep_range, SWEEP_STEP};

fn table(volts: &[f64], amps: [&[f64]; 3]) -> IvTable {
    IvTable { volts: volts.to_vec(), amps: amps.map(|column| column.to_vec()) }
}

/// A model whose numbers carry more digits than the writer keeps.
fn sample() -> IbisFile {
    let model = Model {
        name: "sample_io".into(),
        model_type: "I/O".into(),
        polarity: "Non-Inverting".into(),
        enable: "Active-High".into(),
        c_comp: [1.2345678e-12, 0.98765432e-12, 1.5e-12],
        temperature_range: [25.0, 125.0, -40.0],
        voltage_range: [3.3, 3.0, 3.6],
        pulldown: table(
            &[-3.6, -1.2345, 0.0, 0.75, 3.3, 7.2],
            [
                &[-7.1234567e-3, -2.4691357e-3, 0.0, 1.4999999e-3, 6.6000001e-3, 1.4400049e-2],
                &[-6.5e-3, -2.2e-3, 1.0e-15, 1.3e-3, 5.9e-3, 1.3e-2],
                &[-7.8e-3, -2.7e-3, -1.0e-15, 1.6e-3, 7.1e-3, 1.5e-2],
            ],
        ),
        pullup: table(
            &[-3.6, 0.0, 1.0, 7.2],
            [&[1.4398765e-2, 0.0, -3.9996543e-3, -2.8797654e-2], &[1.2e-2, 0.0, -3.3e-3, -2.4e-2], &[1.7e-2, 0.0, -4.8e-3, -3.4e-2]],
        ),
        gnd_clamp: table(
            &[-3.6, -3.0, -0.8, 0.93, 0.94, 7.2],
            [&[-1.2345678e-1, -3.4549876e-3, -1.2e-7, 4.5e-6, 0.0, 0.0], &[-2.1e-2, -8.06e-4, -3.3e-8, 2.2e-6, 0.0, 0.0], &[-4.4e-1, -1.75e-2, -7.7e-7, 6.6e-6, 0.0, 0.0]],
        ),
        power_clamp: table(
            &[-3.6, -3.0, 0.0, 0.86, 0.87, 7.2],
            [&[5.4321098e-2, 1.3123456e-2, 2.0e-5, -3.9e-7, 0.0, 0.0], &[1.1e-2, 2.57e-3, 1.9e-5, -2.0e-7, 0.0, 0.0], &[2.2e-1, 8.0e-2, 2.1e-5, -5.5e-7, 0.0, 0.0]],
        ),
        ramp_rise: [Ramp { dv: 0.32996, dt: 57.7634e-12 }, Ramp { dv: 0.29997, dt: 57.6123e-12 }, Ramp { dv: 0.35996, dt: 57.8987e-12 }],
        ramp_fall: [Ramp { dv: 0.17998, dt: 62.9876e-12 }, Ramp { dv: 0.16362, dt: 62.8123e-12 }, Ramp { dv: 0.19636, dt: 63.0456e-12 }],
        r_load: 50.0,
    };
    IbisFile {
        file_name: "sample.ibs".into(),
        file_rev: "0.1.0".into(),
        source: vec!["wedge-ibis test sample, written by hand.".into()],
        notes: vec!["Columns: typ, min and max.".into(), "  typ  process tt, pad supply 3.3 V".into()],
        component: "sample_pad".into(),
        manufacturer: "nobody".into(),
        package: [0.0; 3],
        pins: vec![
            Pin { name: "1".into(), signal: "pad".into(), model: "sample_io".into() },
            Pin { name: "2".into(), signal: "iovdd".into(), model: "POWER".into() },
            Pin { name: "3".into(), signal: "iovss".into(), model: "GND".into() },
        ],
        models: vec![model],
    }
}

/// Equal within the rounding of six significant digits.
fn six_digits(what: &str, written: f64, read: f64) {
    assert!((written - read).abs() <= 5.000001e-6 * written.abs(), "{what}: wrote {written:e}, read {read:e}");
}

fn round_trip() -> (IbisFile, IbisFile) {
    let written = sample();
    let read = reader::parse(&writer::write(&written)).unwrap();
    (written, read)
}

#[test]
fn round_trip_keeps_six_digits() {
    println!("writer then reader: text fields equal, every number of the header, tables and C_comp within 6 significant digits");
    let (written, read) = round_trip();
    assert_eq!(
        (&read.file_name, &read.file_rev, &read.component, &read.manufacturer, &read.pins, &read.source, &read.notes),
        (&written.file_name, &written.file_rev, &written.component, &written.manufacturer, &written.pins, &written.source, &written.notes)
    );
    for (index, value) in written.package.iter().enumerate() {
        six_digits("package", *value, read.package[index]);
    }
    assert_eq!(read.models.len(), 1);
    let (ours, theirs) = (&written.models[0], &read.models[0]);
    assert_eq!((&theirs.name, &theirs.model_type, &theirs.polarity, &theirs.enable), (&ours.name, &ours.model_type, &ours.polarity, &ours.enable));
    for column in 0..3 {
        six_digits("C_comp", ours.c_comp[column], theirs.c_comp[column]);
        six_digits("[Temperature Range]", ours.temperature_range[column], theirs.temperature_range[column]);
        six_digits("[Voltage Range]", ours.voltage_range[column], theirs.voltage_range[column]);
    }
    six_digits("R_load", ours.r_load, theirs.r_load);
    let mut count = 0;
    for ((name, mine), (_, back)) in ours.tables().iter().zip(theirs.tables()) {
        assert_eq!(mine.volts.len(), back.volts.len(), "[{name}] rows");
        for (row, volts) in mine.volts.iter().enumerate() {
            six_digits(name, *volts, back.volts[row]);
            for column in 0..3 {
                six_digits(name, mine.amps[column][row], back.amps[column][row]);
                count += 1;
            }
        }
    }
    println!("  {count} table currents compared");
}

#[test]
fn round_trip_keeps_six_digits_of_ramp() {
    println!("writer then reader: [Ramp] dV and dt within 6 significant digits");
    let (written, read) = round_trip();
    let (ours, theirs) = (&written.models[0], &read.models[0]);
    for column in 0..3 {
        for (name, mine, back) in [("dV/dt_r", ours.ramp_rise[column], theirs.ramp_rise[column]), ("dV/dt_f", ours.ramp_fall[column], theirs.ramp_fall[column])] {
            println!("  {name} {}: wrote {:e}/{:e}, read {:e}/{:e}", COLUMNS[column], mine.dv, mine.dt, back.dv, back.dt);
            six_digits(name, mine.dv, back.dv);
            six_digits(name, mine.dt, back.dt);
        }
    }
}

fn with(change: impl Fn(&mut Model)) -> IbisFile {
    let mut file = sample();
    change(&mut file.models[0]);
    file
}

fn line(count: usize) -> IvTable {
    let volts: Vec<f64> = (0..count).map(|i| -3.6 + 10.8 * i as f64 / (count - 1) as f64).collect();
    let amps = volts.iter().map(|v| v / 500.0).collect::<Vec<f64>>();
    IvTable { volts, amps: [amps.clone(), amps.clone(), amps] }
}

#[test]
fn rules_table_size() {
    println!("rules: a table of 100 points passes, 101 points fails");
    rules::check(&sample()).unwrap();
    rules::check(&with(|model| model.pulldown = line(100))).unwrap();
    let error = rules::check(&with(|model| model.pulldown = line(101))).unwrap_err();
    println!("  {error}");
}

#[test]
fn rules_voltage_must_increase() {
    println!("rules: a repeated or falling voltage fails");
    assert!(rules::check(&with(|model| model.pullup.volts[2] = model.pullup.volts[1])).is_err());
    assert!(rules::check(&with(|model| model.pullup.volts.swap(1, 2))).is_err());
    assert!(rules::check(&with(|model| model.gnd_clamp.volts[5] = -4.0)).is_err());
}

#[test]
fn rules_clamp_zero_end() {
    println!("rules: a clamp table whose last or second-to-last row is not zero fails, in either clamp and any column");
    for column in 0..3 {
        for back in [1, 2] {
            let error = rules::check(&with(|model| {
                let row = model.gnd_clamp.volts.len() - back;
                model.gnd_clamp.amps[column][row] = 1e-12;
            }))
            .unwrap_err();
            assert!(error.to_string().contains("GND Clamp"), "{error}");
            let error = rules::check(&with(|model| {
                let row = model.power_clamp.volts.len() - back;
                model.power_clamp.amps[column][row] = -1e-12;
            }))
            .unwrap_err();
            assert!(error.to_string().contains("POWER Clamp"), "{error}");
        }
    }
}

#[test]
fn rules_c_comp_positive() {
    println!("rules: a zero, negative or NaN C_comp fails");
    for value in [0.0, -1e-12, f64::NAN] {
        for column in 0..3 {
            assert!(rules::check(&with(|model| model.c_comp[column] = value)).is_err(), "C_comp {value} in column {column}");
        }
    }
}

#[test]
fn interpolation_of_each_column() {
    println!("IvTable::at off the grid, in the last interval and on the points, each column its own");
    let table = table(&[-1.0, 0.0, 0.5, 2.0, 3.3], [&[1.0, -2.0, 7.0, 3.0, 4.3], &[2.0, 0.0, 1.0, -2.0, 11.0], &[-5.0, 5.0, 6.0, 9.0, 9.0]]);
    let cases: [(f64, [f64; 3]); 5] = [
        (0.25, [2.5, 0.5, 5.5]),
        (-0.5, [-0.5, 1.0, 0.0]),
        (2.65, [3.65, 4.5, 9.0]),
        (3.3, [4.3, 11.0, 9.0]),
        (0.5, [7.0, 1.0, 6.0]),
    ];
    for (volts, expected) in cases {
        for column in 0..3 {
            let found = table.at(column, volts);
            assert!((found - expected[column]).abs() < 1e-12, "{} at {volts} V: {found}, expected {}", COLUMNS[column], expected[column]);
        }
    }
}

// per-column supplies of rdpad.toml with their own driver strengths
const R_PULLDOWN: [f64; 3] = [500.0, 400.0, 600.0];
const R_PULLUP: [f64; 3] = [250.0, 300.0, 200.0];
const R_OFF: f64 = 20e3;

#[test]
fn pullup_follows_each_column_supply() {
    println!("build_model: [Pullup] against Vtable = VDD - Vpad with each column's own VDD (3.3, 3.0, 3.6 V)");
    let pad = Pad::load(Path::new("tests/cases/rdpad.toml")).unwrap();
    let (start, stop) = sweep_range(&pad);
    let count = ((stop - start) / SWEEP_STEP).round() as usize;
    let volts: Vec<f64> = (0..=count).map(|i| round_uv(start + i as f64 * SWEEP_STEP)).collect();
    let sweep = |current: &dyn Fn(f64) -> f64| Sweep { volts: volts.clone(), amps: volts.iter().map(|&v| current(v)).collect() };

    // driver-off current crosses zero at 0.45 VDD, so the clamp split differs by column
    let runs: Vec<ColumnRun> = pad
        .corners
        .iter()
        .enumerate()
        .map(|(column, corner)| {
            let supply = corner.pad_supply;
            let off = move |v: f64| (v - 0.45 * supply) / R_OFF;
            ColumnRun {
                corner: corner.clone(),
                off: sweep(&off),
                low: sweep(&|v| off(v) + v / R_PULLDOWN[column]),
                high: sweep(&|v| off(v) + (v - supply) / R_PULLUP[column]),
                ccomp: [1e-12; 3],
                rise: Ramp { dv: 0.3, dt: 60e-12 },
                fall: Ramp { dv: 0.2, dt: 65e-12 },
            }
        })
        .collect();
    let (file, _) = build_model(&pad, &runs).unwrap();
    check_model(&file, &runs).unwrap();
    let model = &file.models[0];
    assert_eq!(model.voltage_range, [3.3, 3.0, 3.6]);

    for (column, corner) in pad.corners.iter().enumerate() {
        let supply = corner.pad_supply;
        for x in [-3.0, -0.5, 1.0, 2.5, 7.0] {
            let pullup = model.pullup.at(column, x);
            assert!((pullup + x / R_PULLUP[column]).abs() < 1e-9, "{} [Pullup] at {x} V: {pullup:e}", corner.column);
            let pulldown = model.pulldown.at(column, x);
            assert!((pulldown - x / R_PULLDOWN[column]).abs() < 1e-9, "{} [Pulldown] at {x} V: {pulldown:e}", corner.column);
            let clamps = model.gnd_clamp.at(column, x) + model.power_clamp.at(column, supply - x);
            assert!((clamps - (x - 0.45 * supply) / R_OFF).abs() < 1e-12, "{} clamps at {x} V: {clamps:e}", corner.column);
        }
        println!("  {}: [Pullup] at Vtable 1.0 V is {:.5e} A for {R} ohm", corner.column, model.pullup.at(column, 1.0), R = R_PULLUP[column]);
    }
}
