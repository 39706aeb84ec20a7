use std::collections::BTreeSet;

use abbtrack::blocks::tracking;
use abbtrack::instance::Instance;
use abbtrack::layers::{Layer, Purpose};
use abbtrack::sizes::{GdChain, Sizes, CHOICE};
use abbtrack::views;
use gds21::{GdsElement, GdsLibrary};

fn sram16x4() -> Instance {
    Instance::parse("sram16x4").unwrap()
}

fn view(instance: &Instance, sizes: &Sizes, name: &str) -> Vec<u8> {
    views::tracking_views(instance, sizes)
        .unwrap()
        .into_iter()
        .find(|(path, _)| path.ends_with(name))
        .map(|(_, bytes)| bytes)
        .unwrap_or_else(|| panic!("no view {name}"))
}

#[test]
fn block_netlist_matches_expected_subcircuit() {
    let expected = std::fs::read_to_string("tests/cases/sram16x4_tracking.spice").unwrap();
    let expected = expected.replace("0.1.0", env!("CARGO_PKG_VERSION"));
    let written = String::from_utf8(view(&sram16x4(), &CHOICE, "sram16x4_tracking.spice")).unwrap();
    assert_eq!(written, expected);
}

#[test]
fn chain_follows_the_stage_counts() {
    let gates = tracking::GATES;
    let two = Sizes { gd: GdChain { threshold_drop: 2, inverters: 4 }, ..CHOICE };
    let stages = tracking::chain(&two, &gates);
    let kinds: Vec<bool> = stages.iter().map(|(gate, _)| *gate == gates.threshold_drop).collect();
    assert_eq!(kinds, vec![true, false, true, false, false, false]);
    assert_eq!(stages.last().unwrap().1, "TWL_GD");
    assert_eq!(stages[0].1, "GD1");

    let netlist = &tracking::netlists(&sram16x4(), &two, &gates).unwrap()[0];
    let text = netlist.to_spice();
    assert_eq!(text.matches(&gates.threshold_drop.name()).count(), 3, "{text}");
    assert!(text.contains("Xgd5 GD5 TWL_GD VDD VSS"));

    let odd = Sizes { gd: GdChain { threshold_drop: 2, inverters: 3 }, ..CHOICE };
    assert!(tracking::netlists(&sram16x4(), &odd, &gates).is_err());
    assert!(tracking::layout(&sram16x4(), &odd, &gates).is_err());
}

struct Label {
    layer: i16,
    datatype: i16,
    text: String,
}

#[test]
fn block_gds_reads_back_with_cells_layers_and_port_labels() {
    let instance = sram16x4();
    let library = GdsLibrary::from_bytes(&view(&instance, &CHOICE, "gds/sram16x4_tracking.gds")).unwrap();
    let names: BTreeSet<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(library.structs[0].name, "sram16x4_tracking");
    let mut expected: BTreeSet<String> =
        tracking::used_gates(&CHOICE, &tracking::GATES).iter().map(|g| g.name()).collect();
    for cell in [
        "sram16x4_tracking",
        "tracking_row_c4",
        "twl_load",
        "tracking_row_tap",
        "bitcell",
        "rc_line_6x5000_w500_c2000x200",
    ] {
        expected.insert(cell.to_string());
    }
    assert_eq!(names, expected.iter().map(String::as_str).collect());

    let mut layers = BTreeSet::new();
    let mut labels = Vec::new();
    for gds in &library.structs {
        for elem in &gds.elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    let known = Layer::from_gds(b.layer, b.datatype);
                    assert!(known.is_some(), "unknown layer {}/{}", b.layer, b.datatype);
                    layers.insert(known.unwrap().0);
                }
                GdsElement::GdsTextElem(t) if gds.name == "sram16x4_tracking" => {
                    labels.push(Label { layer: t.layer, datatype: t.texttype, text: t.string.clone() })
                }
                _ => {}
            }
        }
    }
    for layer in
        [Layer::PolyRes, Layer::SalBlock, Layer::ExtBlock, Layer::GatPoly, Layer::NWell, Layer::Metal3, Layer::Via2]
    {
        assert!(layers.contains(&layer), "{} missing", layer.name());
    }

    let text: BTreeSet<&str> = labels.iter().map(|l| l.text.as_str()).collect();
    assert_eq!(text, BTreeSet::from(tracking::PORTS));
    for label in &labels {
        let metal = match label.text.as_str() {
            "VDD" | "VSS" => Layer::Metal2,
            _ => Layer::Metal3,
        };
        assert_eq!(Some((label.layer, label.datatype)), metal.gds(Purpose::Text), "{}", label.text);
    }
}

#[test]
fn block_outline_holds_every_shape_and_grows_with_columns() {
    let narrow = tracking::layout(&sram16x4(), &CHOICE, &tracking::GATES).unwrap();
    let wide = tracking::layout(&Instance::parse("sram16x16").unwrap(), &CHOICE, &tracking::GATES).unwrap();
    for (library, top) in [(&narrow, "sram16x4_tracking"), (&wide, "sram16x16_tracking")] {
        let outline = library.get(top).unwrap().boundary;
        assert!(library.flatten(top).unwrap().iter().all(|s| outline.contains(&s.rect)), "{top}");
    }
    // twelve more loads of 2.67 um and one more tap of 0.8 um
    let grow = wide.get("tracking_row_c16").unwrap().boundary.width()
        - narrow.get("tracking_row_c4").unwrap().boundary.width();
    assert_eq!(grow, 12 * 2670 + 800);
}
