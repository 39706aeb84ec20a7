//! LEF abstracts written through lef21: the outline, one pin for each
//! label (the labelled metal rectangle) and every other metal as OBS.

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::layers::Layer;
use crate::layout::{Library, Rect};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinKind {
    Input,
    Inout,
    Power,
    Ground,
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
            let index = flat
                .iter()
                .enumerate()
                .filter(|(_, s)| s.layer == label.layer && s.rect.contains(&label.rect))
                .max_by_key(|(_, s)| s.rect.area_nm2())
                .map(|(i, _)| i)
                .ok_or_else(|| format!("{top}: label {name} lies off its metal"))?;
            used[index] = true;
            match by_layer.iter_mut().find(|(l, _)| *l == label.layer) {
                Some((_, rects)) => rects.push(flat[index].rect),
                None => by_layer.push((label.layer, vec![flat[index].rect])),
            }
        }
        if by_layer.is_empty() {
            return Err(format!("{top}: pin {name} has no label"));
        }
        let (direction, use_) = match kind {
            PinKind::Input => (LefPinDirection::Input, LefPinUse::Signal),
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
    for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
        let rects: Vec<Rect> = flat
            .iter()
            .zip(&used)
            .filter(|(s, used)| s.layer == layer && !**used)
            .map(|(s, _)| s.rect)
            .collect();
        if !rects.is_empty() {
            obs.push(on_layer(layer, &rects));
        }
    }

    let boundary = cell.boundary;
    let mut lef_macro = LefMacro::new(top);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign { cell_name: top.to_string(), pt: Some(LefPoint::new(um(0), um(0))), orient: None });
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
