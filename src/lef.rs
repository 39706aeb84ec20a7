//! LEF abstracts written through lef21: the outline, one pin for each
//! label (the labelled metal rectangle) and every other metal as OBS.

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::layers::{self, Layer};
use crate::layout::{Library, Rect};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinKind {
    Input,
    Output,
    Inout,
    Power,
    Ground,
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn um(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3)
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
}

fn on_layer(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.name().to_string(),
        geometries: rects.iter().map(lef_rect).collect(),
        ..Default::default()
    }
}

/// The abstract of `top`. Every label must name one of `pins`, and every pin
/// must be labelled.
pub fn abstract_of(library: &Library, top: &str, pins: &[(&str, PinKind)]) -> Result<LefLibrary, String> {
    let cell = library.get(top)?;
    let flat = library.flatten(top)?;
    let mut used = vec![false; flat.len()];
    let mut lef_pins = Vec::new();

    for (name, kind) in pins {
        let mut by_layer: Vec<(Layer, Vec<Rect>)> = Vec::new();
        for label in cell.labels.iter().filter(|l| l.text == *name) {
            let start = flat
                .iter()
                .position(|s| s.layer == label.layer && s.rect.contains(&label.rect))
                .ok_or_else(|| format!("{top}: label {name} lies off its metal"))?;

            // the labelled rectangle and all metal of that layer touching it
            let mut piece = vec![start];
            let mut next = 0;
            while next < piece.len() {
                let rect = flat[piece[next]].rect;
                for (index, shape) in flat.iter().enumerate() {
                    if shape.layer == label.layer && !piece.contains(&index) && touches(&rect, &shape.rect) {
                        piece.push(index);
                    }
                }
                next += 1;
            }
            let rects: Vec<Rect> = piece.iter().filter(|i| !used[**i]).map(|i| flat[*i].rect).collect();
            for index in piece {
                used[index] = true;
            }
            match by_layer.iter_mut().find(|(l, _)| *l == label.layer) {
                Some((_, existing)) => existing.extend(rects),
                None => by_layer.push((label.layer, rects)),
            }
        }
        if by_layer.is_empty() {
            return Err(format!("{top}: pin {name} has no label"));
        }
        let (direction, use_) = match kind {
            PinKind::Input => (LefPinDirection::Input, LefPinUse::Signal),
            PinKind::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            PinKind::Inout => (LefPinDirection::Inout, LefPinUse::Signal),
            PinKind::Power => (LefPinDirection::Inout, LefPinUse::Power),
            PinKind::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        lef_pins.push(LefPin {
            name: name.to_string(),
            direction: Some(direction),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers: by_layer.iter().map(|(layer, rects)| on_layer(*layer, rects)).collect(),
            }],
            ..Default::default()
        });
    }
    if let Some(stray) = cell.labels.iter().find(|l| !pins.iter().any(|(n, _)| *n == l.text)) {
        return Err(format!("{top}: label {} is not a pin", stray.text));
    }

    let mut obs = Vec::new();
    for layer in layers::ALL.into_iter().filter(|l| l.is_metal()) {
        let rects: Vec<Rect> =
            flat.iter().zip(&used).filter(|(s, used)| s.layer == layer && !**used).map(|(s, _)| s.rect).collect();
        if !rects.is_empty() {
            obs.push(on_layer(layer, &rects));
        }
    }

    let boundary = cell.boundary;
    let mut lef_macro = LefMacro::new(top);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign =
        Some(LefForeign { cell_name: top.to_string(), pt: Some(LefPoint::new(um(0), um(0))), orient: None });
    lef_macro.origin = Some(LefPoint::new(um(-boundary.x0), um(-boundary.y0)));
    lef_macro.size = Some((um(boundary.width()), um(boundary.height())));
    lef_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef_macro.pins = lef_pins;
    lef_macro.obs = obs;

    let mut library_out = LefLibrary::new();
    library_out.version = Some(LefDecimal::new(58, 1));
    library_out.bus_bit_chars = Some(('[', ']'));
    library_out.divider_char = Some('/');
    library_out.macros.push(lef_macro);
    Ok(library_out)
}

/// LEF text of an abstract. lef21 ends the MACRO line with a semicolon,
/// which LEF does not have and lef21's own reader refuses, so it is dropped.
pub fn to_text(library: &LefLibrary) -> Result<String, String> {
    let text = library.to_string().map_err(|e| format!("LEF writer: {e:?}"))?;
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let trimmed = line.trim_end();
        match trimmed.strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => out.push_str(&format!("MACRO {}", name.trim())),
            None => out.push_str(trimmed),
        }
        out.push('\n');
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Cell;

    fn library() -> Library {
        let mut cell = Cell::new("block", Rect::new(0, 0, 1000, 1000));
        cell.rect(Layer::Metal1, Rect::new(0, 0, 500, 200));
        cell.rect(Layer::Metal1, Rect::new(500, 0, 700, 600));
        cell.rect(Layer::Metal1, Rect::new(0, 800, 1000, 1000));
        cell.rect(Layer::Metal2, Rect::new(0, 0, 200, 1000));
        cell.label(Layer::Metal1, "A", Rect::new(100, 50, 200, 150));
        let mut library = Library::default();
        library.add(cell);
        library
    }

    fn rect_count(geometries: &[LefLayerGeometries]) -> usize {
        geometries.iter().map(|g| g.geometries.len()).sum()
    }

    #[test]
    fn pin_takes_touching_metal_and_the_rest_is_obstruction() {
        let lef = abstract_of(&library(), "block", &[("A", PinKind::Input)]).unwrap();
        let lef_macro = &lef.macros[0];
        assert_eq!(rect_count(&lef_macro.pins[0].ports[0].layers), 2);
        assert_eq!(rect_count(&lef_macro.obs), 2);
        let text = to_text(&lef).unwrap();
        assert!(text.contains("MACRO block\n"));
    }

    #[test]
    fn unlabelled_pin_and_stray_label_fail() {
        assert!(abstract_of(&library(), "block", &[("A", PinKind::Input), ("B", PinKind::Input)]).is_err());
        assert!(abstract_of(&library(), "block", &[]).is_err());
    }
}
