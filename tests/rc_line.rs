use std::collections::BTreeSet;

use abbtrack::cells::rc_line;
use abbtrack::layers::Layer;
use abbtrack::layout::{Library, Rect};
use abbtrack::sizes::{RcLine, CHOICE};

fn line(segments: u32) -> RcLine {
    RcLine { segments, ..CHOICE.rc }
}

fn drawn(line: &RcLine) -> (Library, String) {
    (rc_line::layout(line).unwrap(), rc_line::name(line))
}

fn overlap(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn count(library: &Library, top: &str, layer: Layer) -> usize {
    library.flatten(top).unwrap().iter().filter(|s| s.layer == layer).count()
}

/// Gate poly that crosses Activ, one for each load.
fn gates(library: &Library, top: &str) -> usize {
    let flat = library.flatten(top).unwrap();
    let active: Vec<Rect> = flat.iter().filter(|s| s.layer == Layer::Activ).map(|s| s.rect).collect();
    flat.iter().filter(|s| s.layer == Layer::GatPoly && active.iter().any(|a| overlap(&s.rect, a))).count()
}

#[test]
fn prototype_resistance_matches_hand_figure() {
    let hand = rc_line::hand_resistance_ohm(&CHOICE.rc);
    assert!((hand - 16_440.0).abs() < 1.0, "6 x (10 squares x 260 + 2 x 70) ohm, got {hand}");
    let (library, top) = drawn(&CHOICE.rc);
    let drawn = rc_line::drawn_resistance_ohm(&library, &top).unwrap();
    assert!((drawn / hand - 1.0).abs() < 0.05, "drawn {drawn} ohm against {hand} ohm");
}

#[test]
fn shorter_or_missing_body_changes_the_figure() {
    let hand = rc_line::hand_resistance_ohm(&CHOICE.rc);
    let (library, top) = drawn(&CHOICE.rc);

    // one body 2.5 um shorter, its upper head moved down with it
    let mut shorter = library.clone();
    let cell = shorter.cells.get_mut(&top).unwrap();
    let body = cell.shapes.iter().position(|s| s.layer == Layer::PolyRes).unwrap();
    let old_top = cell.shapes[body].rect.y1;
    cell.shapes[body].rect.y1 -= 2500;
    let body_rect = cell.shapes[body].rect;
    for shape in cell.shapes.iter_mut().filter(|s| s.layer == Layer::GatPoly) {
        if shape.rect.y0 == old_top
            && overlap(&shape.rect, &Rect::new(body_rect.x0, old_top - 5, body_rect.x1, old_top + 5))
        {
            shape.rect.y0 -= 2500;
            shape.rect.y1 -= 2500;
        }
    }
    let figure = rc_line::drawn_resistance_ohm(&shorter, &top).unwrap();
    assert!((figure / hand - 1.0).abs() > 0.05, "a shorter body gave {figure} ohm");

    let mut missing = library.clone();
    let cell = missing.cells.get_mut(&top).unwrap();
    let body = cell.shapes.iter().position(|s| s.layer == Layer::PolyRes).unwrap();
    cell.shapes.remove(body);
    let figure = rc_line::drawn_resistance_ohm(&missing, &top).unwrap();
    assert!((figure / hand - 1.0).abs() > 0.05, "a missing body gave {figure} ohm");
}

#[test]
fn library_without_bodies_or_heads_fails() {
    let (library, top) = drawn(&CHOICE.rc);

    let mut bare = library.clone();
    bare.cells.get_mut(&top).unwrap().shapes.retain(|s| s.layer != Layer::PolyRes);
    assert!(rc_line::drawn_resistance_ohm(&bare, &top).unwrap_err().contains("no PolyRes"));

    let mut headless = library.clone();
    headless.cells.get_mut(&top).unwrap().shapes.retain(|s| s.layer != Layer::GatPoly);
    assert!(rc_line::drawn_resistance_ohm(&headless, &top).unwrap_err().contains("no head"));

    assert!(rc_line::drawn_resistance_ohm(&library, "no_such_cell").is_err());
}

#[test]
fn lines_have_one_body_and_one_gate_per_segment() {
    for segments in [1, 6, 12] {
        let (library, top) = drawn(&line(segments));
        library.check(&top).unwrap();
        assert_eq!(count(&library, &top, Layer::PolyRes), segments as usize, "{top}");
        assert_eq!(gates(&library, &top), segments as usize, "{top}");
        assert_eq!(count(&library, &top, Layer::Metal3), 0, "{top}");
        let labels: BTreeSet<&str> = library.get(&top).unwrap().labels.iter().map(|l| l.text.as_str()).collect();
        assert_eq!(labels, BTreeSet::from(["IN", "OUT", "VSS"]), "{top}");
    }
}

#[test]
fn outline_is_on_the_placement_grid() {
    for segments in [1, 6, 12] {
        let (library, top) = drawn(&line(segments));
        let boundary = library.get(&top).unwrap().boundary;
        assert_eq!((boundary.x0, boundary.y0), (0, 0));
        assert_eq!((boundary.width() % 240, boundary.height() % 240), (0, 0), "{top}");
        for shape in library.flatten(&top).unwrap() {
            assert!(boundary.contains(&shape.rect), "{top}: {shape:?} sticks out");
        }
    }
}

#[test]
fn extreme_sizes_draw() {
    let sizes = [
        RcLine { segments: 32, width_nm: 500, length_nm: 500, load_width_nm: 150, load_length_nm: 130 },
        RcLine { segments: 9, width_nm: 5000, length_nm: 50_000, load_width_nm: 10_000, load_length_nm: 10_000 },
        RcLine { segments: 2, width_nm: 505, length_nm: 995, load_width_nm: 365, load_length_nm: 295 },
    ];
    for size in sizes {
        let (library, top) = drawn(&size);
        library.check(&top).unwrap();
        assert_eq!(count(&library, &top, Layer::PolyRes), size.segments as usize, "{top}");
        assert_eq!(gates(&library, &top), size.segments as usize, "{top}");
        let figure = rc_line::drawn_resistance_ohm(&library, &top).unwrap();
        assert!((figure / rc_line::hand_resistance_ohm(&size) - 1.0).abs() < 1e-9, "{top}");
    }
}

#[test]
fn sizes_past_the_limits_give_an_error() {
    assert!(rc_line::layout(&line(0)).unwrap_err().contains("segments"));
    assert!(rc_line::layout(&line(33)).unwrap_err().contains("segments"));
    assert!(rc_line::layout(&RcLine { width_nm: 495, ..CHOICE.rc }).is_err());
    assert!(rc_line::layout(&RcLine { load_length_nm: 125, ..CHOICE.rc }).is_err());
}
