use abbtrack::cells::tracking_row::{self, LOAD, TAP};
use abbtrack::layers::Layer;
use abbtrack::lef;

#[test]
fn netlists_match_expected_subcircuits() {
    let cases = [("twl_load", tracking_row::load_netlist()), ("tracking_row_c4", tracking_row::row_netlist(4))];
    for (name, netlist) in cases {
        let expected = std::fs::read_to_string(format!("tests/cases/{name}.spice")).unwrap();
        let expected = expected.replace("0.1.0", env!("CARGO_PKG_VERSION"));
        assert_eq!(netlist.to_spice(), expected, "{name}");
    }
}

#[test]
fn width_is_loads_plus_taps() {
    // 2.67 um loads and 0.8 um taps: 2 taps up to 14 loads, 3 for 16, 6 for 64
    for (columns, width) in [(4, 12_280), (14, 38_980), (15, 42_450), (16, 45_120), (64, 175_680)] {
        let library = tracking_row::row_layout(columns).unwrap();
        let row = library.get(&tracking_row::row_name(columns)).unwrap();
        assert_eq!(row.boundary.width(), width, "C = {columns}");
        assert_eq!(row.boundary.height(), 2_770, "C = {columns}");
    }
}

#[test]
fn taps_follow_the_latch_up_reach() {
    assert_eq!(tracking_row::max_loads_between_taps(), 14);
    assert_eq!(tracking_row::groups(14).unwrap(), vec![14]);
    assert_eq!(tracking_row::groups(15).unwrap(), vec![8, 7]);
    assert_eq!(tracking_row::groups(64).unwrap(), vec![13, 13, 13, 13, 12]);
}

#[test]
fn row_places_one_load_per_column() {
    for columns in [1, 4, 16, 64] {
        let library = tracking_row::row_layout(columns).unwrap();
        let row = library.get(&tracking_row::row_name(columns)).unwrap();
        let loads = row.placements.iter().filter(|p| p.cell == LOAD).count();
        let taps = row.placements.iter().filter(|p| p.cell == TAP).count();
        assert_eq!(loads, columns as usize);
        assert_eq!(taps, tracking_row::groups(columns).unwrap().len() + 1);
        assert_eq!(row.placements.len(), loads + taps);
    }
}

#[test]
fn labels_sit_on_metal1_at_both_ends() {
    let library = tracking_row::row_layout(16).unwrap();
    let name = tracking_row::row_name(16);
    library.check(&name).unwrap();
    let row = library.get(&name).unwrap();
    let mut found: Vec<(&str, (i32, i32))> = row.labels.iter().map(|l| (l.text.as_str(), l.rect.center())).collect();
    found.sort();
    assert_eq!(found, vec![("TWL", (400, 565)), ("TWL", (44_720, 565)), ("VDD", (400, 2_690)), ("VSS", (400, 140))]);
    assert!(row.labels.iter().all(|l| l.layer == Layer::Metal1));
    assert!(lef::abstract_of(&library, &name, &tracking_row::PINS).is_ok());
}

#[test]
fn every_shape_lies_inside_the_outline() {
    for columns in [4, 16] {
        let library = tracking_row::row_layout(columns).unwrap();
        let name = tracking_row::row_name(columns);
        let outline = library.get(&name).unwrap().boundary;
        let flat = library.flatten(&name).unwrap();
        assert!(flat.iter().all(|s| outline.contains(&s.rect)), "C = {columns}");
        assert!(flat.iter().all(|s| s.layer != Layer::Metal3), "C = {columns}");
    }
}

#[test]
fn out_of_range_columns_fail() {
    for columns in [0, 65, u32::MAX] {
        let error = tracking_row::row_layout(columns).unwrap_err();
        assert!(error.contains("1 to 64"), "{error}");
    }
    assert!(tracking_row::row_layout(64).is_ok());
}
