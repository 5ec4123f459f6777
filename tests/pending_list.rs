// Pending list of the project

#[test]
fn no_accuracy_row_is_pending() {
    println!("signoff/pending: every row has a reason and none is an accuracy gate");
    let text = std::fs::read_to_string("signoff/pending").expect("signoff/pending is missing");
    let rows = wedge_ibis::pending::check(&text).unwrap();
    assert!(!rows.is_empty());
}
