// Kit drive strength study reader

use wedge_ibis::reference::study_currents;

fn snippet() -> String {
    std::fs::read_to_string("tests/fixtures/drive_study_snippet.html").unwrap()
}

#[test]
fn reads_sink_and_source_rows() {
    println!("study: the InOut row's sink and source currents by corner, past the style, script and code decoys");
    let study = study_currents(&snippet(), "sg13g2_IOPadInOut4mA").unwrap();
    assert_eq!(study.corners, ["NOM", "FAST", "SLOW"]);
    let near = |found: (f64, f64), sink: f64, source: f64| (found.0 - sink).abs() < 1e-12 && (found.1 - source).abs() < 1e-12;
    assert!(near(study.at("NOM").unwrap(), 4.0e-3, 3.9e-3));
    assert!(near(study.at("FAST").unwrap(), 6.1e-3, 6.4e-3));
    assert!(near(study.at("SLOW").unwrap(), 2.3e-3, 2.5e-3));
    assert!(study.at("TYP").is_err());
    let other = study_currents(&snippet(), "sg13g2_IOPadOut4mA").unwrap();
    assert!(near(other.at("SLOW").unwrap(), 2.4e-3, 2.2e-3));
}

#[test]
fn missing_or_garbled_rows_fail() {
    println!("study: a missing cell, a garbled value, a short row and a missing table each fail");
    let text = snippet();
    assert!(study_currents(&text, "nokit_pad").unwrap_err().to_string().contains("no row nokit_pad"));
    let garbled = text.replacen("<td>6.1 mA</td>", "<td>6.x mA</td>", 1);
    assert!(study_currents(&garbled, "sg13g2_IOPadInOut4mA").is_err());
    let short = text.replacen("<td>2.3 mA</td>", "", 1);
    assert!(study_currents(&short, "sg13g2_IOPadInOut4mA").is_err());
    let no_source = text.replace("Source current", "Other current");
    assert!(study_currents(&no_source, "sg13g2_IOPadInOut4mA").unwrap_err().to_string().contains("Source current"));
}
