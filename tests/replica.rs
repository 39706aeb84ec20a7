use abbtrack::cells::replica::{self, Row};
use abbtrack::layers::Layer;
use abbtrack::lef;
use abbtrack::netlist::{Element, Subckt};

#[test]
fn netlists_match_expected_subcircuits() {
    let cases = [
        ("replica_cell", replica::replica_netlist()),
        ("dummy_cell", replica::dummy_netlist()),
        ("replica_column_r16_f1_v5", replica::column_netlist(16, 1, 5).unwrap()),
    ];
    for (name, netlist) in cases {
        let expected = std::fs::read_to_string(format!("tests/cases/{name}.spice")).unwrap();
        let expected = expected.replace("0.1.0", env!("CARGO_PKG_VERSION"));
        assert_eq!(netlist.to_spice(), expected, "{name}");
    }
}

/// Replica cells on VSS_VAR, replica cells on RWL, and dummy cells.
fn group_counts(column: &Subckt) -> (usize, usize, usize) {
    let instances: Vec<_> = column
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Instance(i) => Some(i),
            _ => None,
        })
        .collect();
    let replicas = instances.iter().filter(|i| i.subckt == replica::REPLICA);
    let variable = replicas.clone().filter(|i| i.connections[2] == "VSS_VAR").count();
    let on_rwl = replicas.filter(|i| i.connections[0] == "RWL").count();
    let dummies = instances.iter().filter(|i| i.subckt == replica::DUMMY).count();
    (variable, on_rwl, dummies)
}

#[test]
fn groups_have_their_sizes() {
    for (rows, fixed, variable, dummies) in [(16, 1, 5, 10), (32, 2, 8, 22)] {
        let column = replica::column_netlist(rows, fixed, variable).unwrap();
        let (replica, dummy) = (replica::replica_netlist(), replica::dummy_netlist());
        column.check(&[&replica, &dummy]).unwrap();
        let counts = (variable as usize, (fixed + variable) as usize, dummies);
        assert_eq!(group_counts(&column), counts, "R = {rows}");
    }
    let kinds = replica::row_kinds(16, 1, 5).unwrap();
    assert_eq!(kinds[4], Row::Variable);
    assert_eq!(kinds[5], Row::Dummy);
    assert_eq!(kinds[15], Row::Fixed);
}

#[test]
fn size_is_rows_times_the_cell_height() {
    // 2.46 um a row and nothing added; 2.67 um cell and 0.9 um tap column
    for (rows, height) in [(16, 39_360), (32, 78_720), (256, 629_760)] {
        let library = replica::column_layout(rows, 1, 5).unwrap();
        let column = library.get(&replica::column_name(rows, 1, 5)).unwrap();
        assert_eq!(column.boundary.height(), height, "R = {rows}");
        assert_eq!(column.boundary.width(), 3_570, "R = {rows}");
    }
}

#[test]
fn pins_sit_on_metal2_at_the_bottom_edge() {
    let name = replica::column_name(16, 1, 5);
    let library = replica::column_layout(16, 1, 5).unwrap();
    library.check(&name).unwrap();
    let column = library.get(&name).unwrap();
    let mut found: Vec<(&str, (i32, i32))> = column.labels.iter().map(|l| (l.text.as_str(), l.rect.center())).collect();
    found.sort();
    let expected = [
        ("RBL", (255, 50)),
        ("RWL", (2_870, 50)),
        ("VDD", (2_415, 50)),
        ("VSS", (3_280, 50)),
        ("VSS_VAR", (1_335, 50)),
    ];
    assert_eq!(found, expected);
    assert!(column.labels.iter().all(|l| l.layer == Layer::Metal2 && l.rect.y0 == 0));
    assert!(lef::abstract_of(&library, &name, &replica::PINS).is_ok());
}

#[test]
fn every_shape_lies_inside_the_outline() {
    for (rows, fixed, variable) in [(16, 1, 5), (16, 1, 1), (16, 2, 8), (32, 1, 5)] {
        let name = replica::column_name(rows, fixed, variable);
        let library = replica::column_layout(rows, fixed, variable).unwrap();
        let outline = library.get(&name).unwrap().boundary;
        let flat = library.flatten(&name).unwrap();
        assert!(flat.iter().all(|s| outline.contains(&s.rect)), "{name}");
    }
}

#[test]
fn bad_groups_fail() {
    for (rows, fixed, variable) in
        [(14, 1, 5), (258, 1, 5), (17, 1, 5), (16, 0, 5), (16, 1, 0), (16, 8, 9), (16, u32::MAX, 1), (u32::MAX, 1, 5)]
    {
        assert!(replica::column_netlist(rows, fixed, variable).is_err(), "{rows} {fixed} {variable}");
        let error = replica::column_layout(rows, fixed, variable).unwrap_err();
        assert!(error.contains(&replica::column_name(rows, fixed, variable)), "{error}");
    }
    for (rows, fixed, variable) in [(16, 1, 1), (16, 8, 8), (256, 1, 5)] {
        assert!(replica::column_layout(rows, fixed, variable).is_ok());
    }
}

#[test]
fn source_line_is_cut_once_below_the_first_dummy() {
    // Metal2 space 0.21 um below row V, on the odd and on the even side of a pair
    let centre = abbtrack::bitcell::C[2];
    for (fixed, variable) in [(1, 5), (2, 8)] {
        let name = replica::column_name(16, fixed, variable);
        let library = replica::column_layout(16, fixed, variable).unwrap();
        let mut pieces: Vec<(i32, i32)> = library
            .flatten(&name)
            .unwrap()
            .iter()
            .filter(|s| s.layer == Layer::Metal2 && s.rect.center().0 == centre)
            .map(|s| (s.rect.y0, s.rect.y1))
            .collect();
        pieces.sort();
        let mut joined: Vec<(i32, i32)> = Vec::new();
        for (low, high) in pieces {
            match joined.last_mut() {
                Some(last) if low <= last.1 => last.1 = last.1.max(high),
                _ => joined.push((low, high)),
            }
        }
        let boundary = variable as i32 * 2_460;
        assert_eq!(joined, vec![(0, boundary - 210), (boundary, 39_360)], "{name}");
    }
}
