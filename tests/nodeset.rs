// Nodesets from an operating point

use wedge_ibis::spice::nodeset::{for_state, lines, read, Points, State};

mod common;

const RAW: &str = "\
Title: * wedge-ibis operating points of rdpad, column typ
Date: Sun Dec 20 08:06:17  2026
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(data)\tvoltage
\t1\tv(xdut.ngate)\tvoltage
\t2\tv(xdut.x1.pu_h_n<3>)\tvoltage
\t3\tv(m.xdut.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t4\ti(vdata)\tcurrent
Values:
 0\t1.2
\t0.25
\t3.3
\t1e-9
\t-2e-6
";

#[test]
fn nodes_inside_the_pad_instance() {
    println!("nodeset: the node voltages inside xdut, without device-internal nodes, top-level nodes or currents, renamed for another instance");
    let folder = common::fresh("nodeset/read");
    let path = folder.join("op_off.raw");
    std::fs::write(&path, RAW).unwrap();
    let nodes = read(&path).unwrap();
    assert_eq!(nodes, [("ngate".to_string(), 0.25), ("x1.pu_h_n<3>".to_string(), 3.3)]);
    let text = lines(&nodes, "xdut_c10p");
    println!("{text}");
    assert_eq!(text, ".nodeset v(xdut_c10p.ngate)=2.500000000e-1\n.nodeset v(xdut_c10p.x1.pu_h_n<3>)=3.300000000e0\n");
}

#[test]
fn each_state_its_own_nodes() {
    println!("nodeset: the driver-off, low and high nodes of a column, and none for a column without nodesets");
    let mut points = Points::new();
    points.insert("max".into(), [vec![("n".into(), 0.0)], vec![("n".into(), 1.0)], vec![("n".into(), 2.0)]]);
    for (state, value) in [(State::Off, "0.000000000e0"), (State::Low, "1.000000000e0"), (State::High, "2.000000000e0")] {
        assert_eq!(for_state(&points, "max", state, "xdut"), format!(".nodeset v(xdut.n)={value}\n"));
    }
    assert_eq!(for_state(&points, "typ", State::High, "xdut"), "");
}

#[test]
fn garbled_or_missing_raw_file_fails() {
    println!("nodeset: a missing file, a short value list, a garbled value and a file with no node inside the pad are errors naming the file");
    let folder = common::fresh("nodeset/garbled");
    let missing = folder.join("nokit.raw");
    let error = read(&missing).unwrap_err().to_string();
    assert!(error.contains("nokit.raw"), "{error}");
    for (what, text) in [
        ("short", RAW.replace("\t-2e-6\n", "")),
        ("garbled", RAW.replace("\t3.3\n", "\tnan\n")),
        ("no count", RAW.replace("No. Variables: 5\n", "")),
        ("no pad node", RAW.replace("xdut.", "xother.")),
    ] {
        let path = folder.join(format!("{}.raw", what.replace(' ', "_")));
        std::fs::write(&path, text).unwrap();
        let error = read(&path).unwrap_err().to_string();
        println!("  {what}: {error}");
        assert!(error.contains(path.file_name().unwrap().to_str().unwrap()), "{error}");
    }
}
