use std::collections::BTreeSet;
use std::path::PathBuf;

use abbtrack::bitcell::{self, CELL_HEIGHT, WL_Y};
use abbtrack::cells::wl_driver::{self, WlDriver, DEFAULT};
use abbtrack::layers::Layer;
use abbtrack::layout::{Library, Rect, Shape};
use abbtrack::lef::{self, PinKind};
use abbtrack::netlist::{Element, MosKind};
use abbtrack::views;

const SKEWED: [WlDriver; 2] = [
    WlDriver { nand_n_nm: 500, nand_p_nm: 800, inv_n_nm: 700, inv_p_nm: 1500 },
    WlDriver { nand_n_nm: 1400, nand_p_nm: 2500, inv_n_nm: 600, inv_p_nm: 900 },
];

/// The sizes of the first drawn driver, whose netlist is a case file.
const FIRST: WlDriver = WlDriver { nand_n_nm: 1000, nand_p_nm: 1000, inv_n_nm: 1000, inv_p_nm: 2000 };

fn drivers() -> Vec<WlDriver> {
    let mut all = vec![DEFAULT, FIRST];
    all.extend(SKEWED);
    all
}

#[test]
fn default_is_the_timing_blocks_row_nand_and_driver() {
    let gates = abbtrack::blocks::timing::GATES;
    let expected = format!(
        "wl_driver_n{}_p{}_n{}_p{}",
        gates.row_nand.n_nm, gates.row_nand.p_nm, gates.row_driver.n_nm, gates.row_driver.p_nm
    );
    assert_eq!(DEFAULT.name(), expected);
}

#[test]
fn netlists_match_expected_subcircuits() {
    for driver in [FIRST, SKEWED[0]] {
        let name = driver.name();
        let expected = std::fs::read_to_string(format!("tests/cases/{name}.spice")).unwrap();
        let expected = expected.replace("0.1.0", env!("CARGO_PKG_VERSION"));
        let netlist = driver.netlist().unwrap();
        netlist.check(&[]).unwrap();
        assert_eq!(netlist.to_spice(), expected, "{name}");
    }
}

#[test]
fn column_netlist_repeats_the_driver() {
    let column = wl_driver::column_netlist(&FIRST, 16).unwrap();
    column.check(&[&FIRST.netlist().unwrap()]).unwrap();
    let text = column.to_spice();
    assert_eq!(text.matches(" wl_driver_n1000_p1000_n1000_p2000\n").count(), 16);
    assert!(text.contains("X15 SEL15 WLEN WL15 VDD VSS wl_driver_n1000_p1000_n1000_p2000\n"));
    assert!(!text.contains("m="));
}

/// Gate widths along x: each horizontal poly's overlap with Activ.
fn gate_widths(shapes: &[Shape], kind: Layer) -> Vec<(i32, i32)> {
    let activ: Vec<Rect> = shapes.iter().filter(|s| s.layer == Layer::Activ).map(|s| s.rect).collect();
    let mut found = Vec::new();
    for poly in shapes.iter().filter(|s| s.layer == kind && s.rect.width() > s.rect.height()) {
        let mut covered: Vec<(i32, i32)> = activ
            .iter()
            .filter(|a| a.y0 <= poly.rect.y0 && a.y1 >= poly.rect.y1)
            .map(|a| (a.x0.max(poly.rect.x0), a.x1.min(poly.rect.x1)))
            .filter(|(x0, x1)| x1 > x0)
            .collect();
        covered.sort();
        let mut merged: Vec<(i32, i32)> = Vec::new();
        for (x0, x1) in covered {
            match merged.last_mut() {
                Some(last) if x0 <= last.1 => last.1 = last.1.max(x1),
                _ => merged.push((x0, x1)),
            }
        }
        for (x0, x1) in merged {
            found.push((poly.rect.center().1, x1 - x0));
        }
    }
    found.sort();
    found
}

#[test]
fn gates_have_the_netlist_widths_in_both_orders() {
    // Each gate crosses one PMOS and one NMOS. The skewed sizes make the
    // inverter the wider device on one side and the narrower on the other.
    for driver in drivers() {
        let name = driver.name();
        let library = driver.layout().unwrap();
        let shapes = library.flatten(&name).unwrap();
        let mut expected = Vec::new();
        for (y, p, n) in [
            (715, driver.inv_p_nm, driver.inv_n_nm),
            (1225, driver.nand_p_nm, driver.nand_n_nm),
            (1735, driver.nand_p_nm, driver.nand_n_nm),
        ] {
            expected.push((y, p as i32));
            expected.push((y, n as i32));
        }
        expected.sort();
        assert_eq!(gate_widths(&shapes, Layer::GatPoly), expected, "{name}");

        let netlist = driver.netlist().unwrap();
        let total: i64 = netlist
            .elements
            .iter()
            .filter_map(|e| match e {
                Element::Mos(m) if m.kind == MosKind::Pmos => Some(m.width_nm),
                _ => None,
            })
            .sum();
        assert_eq!(total, driver.inv_p_nm + 2 * driver.nand_p_nm, "{name}");
    }
}

#[test]
fn contacts_sit_on_activ_or_poly_and_under_metal1() {
    for driver in drivers() {
        let name = driver.name();
        let shapes = driver.layout().unwrap().flatten(&name).unwrap();
        let on = |layer: Layer, rect: &Rect| shapes.iter().any(|s| s.layer == layer && s.rect.contains(rect));
        for cont in shapes.iter().filter(|s| s.layer == Layer::Cont) {
            assert!(on(Layer::Activ, &cont.rect) || on(Layer::GatPoly, &cont.rect), "{name} {:?}", cont.rect);
            assert!(on(Layer::Metal1, &cont.rect), "{name} {:?}", cont.rect);
        }
    }
}

#[test]
fn outline_is_the_row_pitch() {
    for driver in drivers() {
        let name = driver.name();
        let library = driver.layout().unwrap();
        library.check(&name).unwrap();
        let cell = library.get(&name).unwrap();
        assert_eq!(cell.boundary, Rect::new(0, 0, cell.boundary.width(), CELL_HEIGHT), "{name}");
        let flat = library.flatten(&name).unwrap();
        assert!(flat.iter().all(|s| cell.boundary.contains(&s.rect)), "{name}");
    }
    let cell = FIRST.layout().unwrap();
    assert_eq!(cell.get(&FIRST.name()).unwrap().boundary.width(), 6_075);
}

fn label<'a>(library: &'a Library, top: &str, text: &str) -> &'a abbtrack::layout::Label {
    let cell = library.get(top).unwrap();
    let found: Vec<_> = cell.labels.iter().filter(|l| l.text == text).collect();
    assert_eq!(found.len(), 1, "{top} {text}");
    found[0]
}

#[test]
fn pins_sit_on_their_layers() {
    for driver in drivers() {
        let name = driver.name();
        let library = driver.layout().unwrap();
        let cell = library.get(&name).unwrap();
        let width = cell.boundary.width();
        let labels: BTreeSet<&str> = cell.labels.iter().map(|l| l.text.as_str()).collect();
        assert_eq!(labels, wl_driver::PORTS.into_iter().collect(), "{name}");

        let layers: Vec<(&str, Layer)> =
            wl_driver::PORTS.iter().map(|p| (*p, label(&library, &name, p).layer)).collect();
        let expected = [
            ("SEL", Layer::Metal1),
            ("WLEN", Layer::Metal2),
            ("WL", Layer::Metal1),
            ("VDD", Layer::Metal1),
            ("VSS", Layer::Metal2),
        ];
        assert_eq!(layers, expected, "{name}");

        // WL leaves at the right edge on the bitcell's wordline track
        let wl = label(&library, &name, "WL").rect;
        assert_eq!((wl.x1, wl.center().1), (width, WL_Y), "{name}");
        let shapes = library.flatten(&name).unwrap();
        let bitcell_wl = Rect::new(0, WL_Y - 80, 100, WL_Y + 80);
        let at_edge = shapes
            .iter()
            .filter(|s| s.layer == Layer::Metal1 && s.rect.x1 == width && s.rect.y0 < CELL_HEIGHT / 2)
            .map(|s| (s.rect.y0, s.rect.y1))
            .collect::<Vec<_>>();
        assert_eq!(at_edge, vec![(bitcell_wl.y0, bitcell_wl.y1)], "{name}");

        // WLEN and VSS run through the full height, SEL lies inside
        for line in ["WLEN", "VSS"] {
            let x = label(&library, &name, line).rect.center().0;
            let full = Rect::new(x - 100, 0, x + 100, CELL_HEIGHT);
            assert!(shapes.iter().any(|s| s.layer == Layer::Metal2 && s.rect == full), "{name} {line}");
        }
        let sel = label(&library, &name, "SEL").rect;
        assert!(sel.x0 > 0 && sel.x1 < width && sel.y0 > 0 && sel.y1 < CELL_HEIGHT, "{name}");
        let metal2_over_sel = shapes.iter().any(|s| {
            s.layer == Layer::Metal2 && s.rect.x0 < sel.x1 + 210 && s.rect.x1 > sel.x0 - 210 && s.rect.y1 > sel.y0
        });
        assert!(!metal2_over_sel, "{name}: SEL has no room for a Via1");

        // VDD runs along the top edge as in the bitcell
        let rail = Rect::new(0, CELL_HEIGHT - 160, width, CELL_HEIGHT);
        assert!(shapes.iter().any(|s| s.layer == Layer::Metal1 && s.rect == rail), "{name}");
        assert!(lef::abstract_of(&library, &name, &wl_driver::PINS).is_ok(), "{name}");
    }
}

fn column_shapes(rows: u32) -> (Library, Vec<Shape>) {
    let library = wl_driver::column_layout(&DEFAULT, rows).unwrap();
    let name = wl_driver::column_name(&DEFAULT, rows);
    library.check(&name).unwrap();
    let shapes = library.flatten(&name).unwrap();
    (library, shapes)
}

/// Shapes of one layer within `reach` of the line y = `edge`, below and above it.
fn near(shapes: &[Shape], layer: Layer, edge: i32, reach: i32) -> (Vec<Rect>, Vec<Rect>) {
    let of = shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect);
    let below = of.clone().filter(|r| r.y1 <= edge && r.y1 > edge - reach).collect();
    let above = of.filter(|r| r.y0 >= edge && r.y0 < edge + reach).collect();
    (below, above)
}

#[test]
fn mirrored_pair_shares_the_vdd_rail_and_the_lines() {
    let (library, shapes) = column_shapes(2);
    let name = wl_driver::column_name(&DEFAULT, 2);
    let column = library.get(&name).unwrap();
    assert_eq!(column.boundary.height(), 2 * CELL_HEIGHT);
    let width = column.boundary.width();

    // the rails of both rows meet at the boundary and make one 0.32 um rail
    let rail = |y0, y1| Rect::new(0, y0, width, y1);
    let metal1: Vec<Rect> = shapes.iter().filter(|s| s.layer == Layer::Metal1).map(|s| s.rect).collect();
    assert!(metal1.contains(&rail(CELL_HEIGHT - 160, CELL_HEIGHT)));
    assert!(metal1.contains(&rail(CELL_HEIGHT, CELL_HEIGHT + 160)));

    // wordlines on the bitcell's tracks of a mirrored pair
    let wl = |row: u32| label(&library, &name, &format!("WL{row}")).rect.center();
    assert_eq!(wl(0), (width - 100, WL_Y));
    assert_eq!(wl(1), (width - 100, 2 * CELL_HEIGHT - WL_Y));

    // Apart from the supplies, the wells and WLEN, nothing of one row comes
    // within a space rule of the other's at the shared edge.
    for (layer, space) in [(Layer::Activ, 210), (Layer::GatPoly, 180), (Layer::Cont, 180)] {
        let (below, above) = near(&shapes, layer, CELL_HEIGHT, space);
        assert!(below.is_empty() && above.is_empty(), "{layer:?}: {below:?} {above:?}");
    }
    let (below, above) = near(&shapes, Layer::Metal1, CELL_HEIGHT, 180);
    let vdd_line = Rect::new(310, 0, 470, CELL_HEIGHT);
    assert_eq!(below, vec![vdd_line, rail(CELL_HEIGHT - 160, CELL_HEIGHT)]);
    assert_eq!(above.len(), 2);
}

#[test]
fn column_of_sixteen_abuts_row_for_row() {
    let (library, shapes) = column_shapes(16);
    let name = wl_driver::column_name(&DEFAULT, 16);
    let column = library.get(&name).unwrap();
    assert_eq!(column.boundary.height(), 16 * CELL_HEIGHT);
    assert_eq!(column.placements.len(), 16);
    for row in 0..16 {
        let y = label(&library, &name, &format!("WL{row}")).rect.center().1;
        let expected = if row % 2 == 0 { row * CELL_HEIGHT + WL_Y } else { (row + 1) * CELL_HEIGHT - WL_Y };
        assert_eq!(y, expected, "row {row}");
    }

    // a substrate tie and a well tie in every row (LU.a, LU.b)
    let ties = shapes.iter().filter(|s| s.layer == Layer::Activ && s.rect.width() == 300).count();
    assert_eq!(ties, 32);

    let pins = wl_driver::column_pins(16);
    let table: Vec<(&str, PinKind)> = pins.iter().map(|(n, k)| (n.as_str(), *k)).collect();
    assert!(lef::abstract_of(&library, &name, &table).is_ok());
}

#[test]
fn widths_at_the_limits() {
    let at = |n: i64, p: i64| WlDriver { nand_n_nm: n, nand_p_nm: p, inv_n_nm: n, inv_p_nm: p };
    for driver in [at(300, 300), at(6000, 6000), at(300, 6000), at(6000, 300)] {
        let library = driver.layout().unwrap_or_else(|e| panic!("{e}"));
        library.check(&driver.name()).unwrap();
        assert!(driver.netlist().is_ok());
    }
    for (index, width) in [(0, 295), (1, 6005), (2, 295), (3, 6005)] {
        let mut widths = [1000, 1000, 1000, 2000];
        widths[index] = width;
        let driver = WlDriver { nand_n_nm: widths[0], nand_p_nm: widths[1], inv_n_nm: widths[2], inv_p_nm: widths[3] };
        let error = driver.layout().unwrap_err();
        assert!(error.contains(&driver.name()) && error.contains("between 0.3 and 6 um"), "{error}");
        assert!(driver.netlist().is_err());
        assert!(views::wl_driver_views(&driver).is_err());
    }
}

#[test]
fn garbled_widths_and_rows_fail() {
    for widths in
        [[0, 1000, 1000, 2000], [1000, -1000, 1000, 2000], [1000, 1000, 1002, 2000], [1000, 1000, 1000, i64::MAX]]
    {
        let driver = WlDriver { nand_n_nm: widths[0], nand_p_nm: widths[1], inv_n_nm: widths[2], inv_p_nm: widths[3] };
        assert!(driver.layout().is_err(), "{}", driver.name());
        assert!(driver.netlist().is_err(), "{}", driver.name());
    }
    for rows in [0, 257] {
        let error = wl_driver::column_layout(&DEFAULT, rows).unwrap_err();
        assert!(error.contains("1 to 256"), "{error}");
        assert!(wl_driver::column_netlist(&DEFAULT, rows).is_err());
    }
}

#[test]
fn views_are_one_cell_per_file() {
    let written = views::wl_driver_views(&FIRST).unwrap();
    let paths: Vec<PathBuf> = written.iter().map(|(path, _)| path.clone()).collect();
    let name = FIRST.name();
    let expected: Vec<PathBuf> =
        ["spice", "gds", "lef"].iter().map(|folder| PathBuf::from(folder).join(format!("{name}.{folder}"))).collect();
    assert_eq!(paths, expected);
    let spice = String::from_utf8(written[0].1.clone()).unwrap();
    assert_eq!(spice.matches(".subckt").count(), 1);
    let lef = String::from_utf8(written[2].1.clone()).unwrap();
    assert_eq!(lef.matches("MACRO ").count(), 1);
    assert!(lef.contains(&format!("SIZE 6.075 BY {}", bitcell::CELL_HEIGHT as f64 / 1000.0)), "{lef}");
}
