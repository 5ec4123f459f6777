// Committed model sample

use wedge_ibis::ibis::{reader, rules};

#[test]
fn sample_reads_and_keeps_its_notes() {
    println!("models/sg13g2_iopadinout4ma.ibs: reads, meets the rules, and carries the diode and package notes");
    let text = std::fs::read_to_string("models/sg13g2_iopadinout4ma.ibs").expect("the committed sample is missing");
    let file = reader::parse(&text).unwrap();
    rules::check(&file).unwrap();
    let notes = file.notes.join(" ");
    assert!(notes.contains("forward bipolar effect is not modelled"), "{notes}");
    assert!(notes.contains("bare die pad"), "{notes}");
    assert!(file.source.iter().any(|line| line.contains("wedge-ibis build pads/sg13g2_iopadinout4ma.toml")));
}
