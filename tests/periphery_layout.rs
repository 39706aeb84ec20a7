use std::collections::BTreeSet;

use abbtrack::bitcell::{C, CELL_WIDTH};
use abbtrack::cells::gate_layout::{PIN_HEIGHT, PIN_WIDTH, RAIL_WIDTH};
use abbtrack::cells::periphery::{self, Sizes, SIZES};
use abbtrack::cells::periphery_layout::{self as layout, PIN_TRACKS};
use abbtrack::layers::Layer;
use abbtrack::layout::{Library, Rect};
use abbtrack::lef::{self, PinKind};
use abbtrack::netlist::Subckt;

struct Case {
    library: Library,
    netlist: Subckt,
    pins: &'static [(&'static str, PinKind)],
    bitlines: bool,
}

fn cases() -> Vec<Case> {
    vec![
        Case {
            library: layout::precharge_layout(&SIZES).unwrap(),
            netlist: periphery::precharge_netlist(&SIZES),
            pins: &layout::PRECHARGE_PINS,
            bitlines: true,
        },
        Case {
            library: layout::write_layout(&SIZES).unwrap(),
            netlist: periphery::write_netlist(&SIZES),
            pins: &layout::WRITE_PINS,
            bitlines: true,
        },
        Case {
            library: layout::dout_layout().unwrap(),
            netlist: periphery::dout_netlist(),
            pins: &layout::DOUT_PINS,
            bitlines: false,
        },
        Case {
            library: layout::hold_layout(&SIZES).unwrap(),
            netlist: periphery::hold_netlist(&SIZES),
            pins: &layout::HOLD_PINS,
            bitlines: false,
        },
        Case {
            library: layout::hold_inv_layout(&SIZES).unwrap(),
            netlist: periphery::hold_inv_netlist(&SIZES),
            pins: &layout::HOLD_INV_PINS,
            bitlines: false,
        },
        Case {
            library: layout::return_layout(&SIZES).unwrap(),
            netlist: periphery::return_netlist(&SIZES),
            pins: &layout::RETURN_PINS,
            bitlines: false,
        },
        Case {
            library: layout::return_inv_layout(&SIZES).unwrap(),
            netlist: periphery::return_inv_netlist(&SIZES),
            pins: &layout::RETURN_INV_PINS,
            bitlines: false,
        },
    ]
}

#[test]
fn cells_check_and_fill_the_column_outline() {
    for case in cases() {
        let name = &case.netlist.name;
        case.library.check(name).unwrap();
        let cell = case.library.get(name).unwrap();
        let outline = cell.boundary;
        assert_eq!((outline.x0, outline.y0, outline.width()), (0, 0, CELL_WIDTH), "{name}");
        assert_eq!(outline.height() % 5, 0, "{name}");
        let flat = case.library.flatten(name).unwrap();
        assert!(flat.iter().all(|s| outline.contains(&s.rect)), "{name}");
        lef::abstract_of(&case.library, name, case.pins).unwrap();
    }
}

#[test]
fn labels_are_the_ports() {
    for case in cases() {
        let name = &case.netlist.name;
        let cell = case.library.get(name).unwrap();
        let labels: Vec<&str> = cell.labels.iter().map(|l| l.text.as_str()).collect();
        let ports: BTreeSet<&str> = case.netlist.ports.iter().map(String::as_str).collect();
        assert_eq!(labels.iter().copied().collect::<BTreeSet<_>>(), ports, "{name}");
        assert_eq!(labels.len(), ports.len(), "{name}");
        let pins: BTreeSet<&str> = case.pins.iter().map(|(pin, _)| *pin).collect();
        assert_eq!(pins, ports, "{name}");
    }
}

#[test]
fn rails_span_the_outline() {
    for case in cases() {
        let name = &case.netlist.name;
        let cell = case.library.get(name).unwrap();
        let height = cell.boundary.height();
        let rail = |text: &str| cell.labels.iter().find(|l| l.text == text).unwrap();
        assert_eq!(rail("VSS").rect, Rect::new(0, 0, CELL_WIDTH, RAIL_WIDTH), "{name}");
        assert_eq!(rail("VDD").rect, Rect::new(0, height - RAIL_WIDTH, CELL_WIDTH, height), "{name}");
        assert!(rail("VSS").layer == Layer::Metal1 && rail("VDD").layer == Layer::Metal1, "{name}");
    }
}

#[test]
fn bitlines_run_on_metal2_and_nothing_else_does() {
    for case in cases() {
        let name = &case.netlist.name;
        let cell = case.library.get(name).unwrap();
        let height = cell.boundary.height();
        let flat = case.library.flatten(name).unwrap();
        let metal2: Vec<Rect> = flat.iter().filter(|s| s.layer == Layer::Metal2).map(|s| s.rect).collect();
        assert!(flat.iter().all(|s| s.layer != Layer::Metal3 && s.layer != Layer::Via2), "{name}");
        if !case.bitlines {
            assert!(metal2.is_empty(), "{name}");
            continue;
        }
        let lines: Vec<Rect> = [C[0], C[4]].iter().map(|x| Rect::new(x - 100, 0, x + 100, height)).collect();
        assert_eq!(metal2, lines, "{name}");
        for (text, line) in [("BL", lines[0]), ("BLB", lines[1])] {
            let label = cell.labels.iter().find(|l| l.text == text).unwrap();
            assert_eq!((label.layer, label.rect), (Layer::Metal2, line), "{name}");
        }
    }
}

#[test]
fn signal_pads_sit_on_the_tracks() {
    for case in cases() {
        let name = &case.netlist.name;
        let cell = case.library.get(name).unwrap();
        let flat = case.library.flatten(name).unwrap();
        let pads: Vec<Rect> = cell
            .labels
            .iter()
            .filter(|l| !matches!(l.text.as_str(), "BL" | "BLB" | "VDD" | "VSS"))
            .map(|l| {
                assert_eq!(l.layer, Layer::Metal1, "{name} {}", l.text);
                l.rect
            })
            .collect();
        assert!(!pads.is_empty(), "{name}");
        for pad in &pads {
            let (x, _) = pad.center();
            assert!(PIN_TRACKS.contains(&x), "{name}: pad at {x}");
            assert!(pad.width() >= PIN_WIDTH && pad.height() >= PIN_HEIGHT, "{name}: {pad:?}");
            assert!(flat.iter().any(|s| s.layer == Layer::Metal1 && s.rect.contains(pad)), "{name}: {pad:?}");
        }
        // Two pads on one track keep both vias' Metal2 ends and the Metal2
        // space between them, one route arriving and the other leaving.
        for (index, first) in pads.iter().enumerate() {
            for second in &pads[index + 1..] {
                if first.center().0 == second.center().0 {
                    assert!((first.center().1 - second.center().1).abs() >= 500, "{name}: {first:?} {second:?}");
                }
            }
        }
    }
}

#[test]
fn widths_at_the_limits() {
    let sizes = |precharge, equalizer, write_stack| Sizes { precharge, equalizer, write_stack, ..SIZES };
    assert!(layout::precharge_layout(&sizes(5000, 300, 1000)).is_ok());
    assert!(layout::precharge_layout(&sizes(300, 5000, 1000)).is_ok());
    assert!(layout::write_layout(&sizes(1000, 500, 300)).is_ok());
    assert!(layout::write_layout(&sizes(1000, 500, 5000)).is_ok());

    let past = layout::precharge_layout(&sizes(5005, 500, 1000)).unwrap_err();
    assert!(past.contains("precharge width"), "{past}");
    let narrow = layout::precharge_layout(&sizes(1000, 295, 1000)).unwrap_err();
    assert!(narrow.contains("equalizer width"), "{narrow}");
    for stack in [295, 5005] {
        let error = layout::write_layout(&sizes(1000, 500, stack)).unwrap_err();
        assert!(error.contains("write stack width"), "{error}");
    }
}

#[test]
fn garbled_widths_fail() {
    for garbled in [-1000, 0, 1002] {
        let sizes = Sizes { precharge: garbled, equalizer: garbled, write_stack: garbled, ..SIZES };
        assert!(layout::precharge_layout(&sizes).is_err(), "{garbled}");
        assert!(layout::write_layout(&sizes).is_err(), "{garbled}");
    }
}

#[test]
fn hold_and_return_widths_at_the_limits() {
    let hold = |hold_n, hold_p| Sizes { hold_n, hold_p, ..SIZES };
    let inverter = |hold_inverter_n, hold_inverter_p| Sizes { hold_inverter_n, hold_inverter_p, ..SIZES };
    let nor = |return_n, return_p| Sizes { return_n, return_p, ..SIZES };
    let driver = |driver_n, driver_p| Sizes { driver_n, driver_p, ..SIZES };
    for (n, p) in [(300, 300), (2000, 300), (300, 2000)] {
        assert!(layout::hold_layout(&hold(n, p)).is_ok(), "{n} {p}");
        assert!(layout::hold_inv_layout(&inverter(n, p)).is_ok(), "{n} {p}");
        assert!(layout::return_layout(&nor(n, p)).is_ok(), "{n} {p}");
        assert!(layout::return_inv_layout(&driver(n, p)).is_ok(), "{n} {p}");
    }
    for (n, p) in [(295, 500), (500, 295), (5005, 500), (500, 5005)] {
        assert!(layout::hold_layout(&hold(n, p)).is_err(), "{n} {p}");
        assert!(layout::hold_inv_layout(&inverter(n, p)).is_err(), "{n} {p}");
        assert!(layout::return_layout(&nor(n, p)).is_err(), "{n} {p}");
        assert!(layout::return_inv_layout(&driver(n, p)).is_err(), "{n} {p}");
    }
    for garbled in [-1000, 0, 1002] {
        assert!(layout::hold_layout(&hold(garbled, 500)).is_err(), "{garbled}");
        assert!(layout::return_inv_layout(&driver(500, garbled)).is_err(), "{garbled}");
    }
}
