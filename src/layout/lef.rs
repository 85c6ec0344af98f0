//! LEF abstract

use crate::layout::drawing::Drawing;
use crate::layout::geom::Rect;
use crate::layout::kit::Layer;
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};
use std::path::Path;

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(rect.x0), um(rect.y0)),
        LefPoint::new(um(rect.x1), um(rect.y1)),
    ))
}

/// Parts of `rect` outside `cut`
pub fn subtract(rect: &Rect, cut: &Rect) -> Vec<Rect> {
    if !rect.overlaps(cut) {
        return vec![*rect];
    }
    let mut parts = Vec::new();
    if rect.y0 < cut.y0 {
        parts.push(Rect::new(rect.x0, rect.y0, rect.x1, cut.y0));
    }
    if cut.y1 < rect.y1 {
        parts.push(Rect::new(rect.x0, cut.y1, rect.x1, rect.y1));
    }
    let (y0, y1) = (rect.y0.max(cut.y0), rect.y1.min(cut.y1));
    if rect.x0 < cut.x0 {
        parts.push(Rect::new(rect.x0, y0, cut.x0, y1));
    }
    if cut.x1 < rect.x1 {
        parts.push(Rect::new(cut.x1, y0, rect.x1, y1));
    }
    parts
}

pub fn library(drawing: &Drawing, ports: &[&str]) -> Result<LefLibrary, String> {
    let mut mac = LefMacro::new(drawing.name.clone());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign {
        cell_name: drawing.name.clone(),
        pt: Some(LefPoint::new(um(0), um(0))),
        orient: None,
    });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(drawing.extent.width()), um(drawing.extent.height())));

    // Write the pins in port order
    for &port in ports {
        let shapes: Vec<_> = drawing.pins.iter().filter(|p| p.name == port).collect();
        if shapes.is_empty() {
            return Err(format!("{}: port {port} has no pin shape", drawing.name));
        }
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in shapes {
            layers.push(LefLayerGeometries {
                layer_name: pin.layer.lef_name().into(),
                geometries: vec![lef_rect(&pin.rect)],
                vias: vec![],
                except_pg_net: None,
                spacing: None,
                width: None,
            });
        }
        let mut lef_pin = LefPin::default();
        lef_pin.name = port.into();
        lef_pin.direction = Some(LefPinDirection::Inout);
        lef_pin.use_ = Some(match port {
            "VSS" => LefPinUse::Ground,
            "VDD" => LefPinUse::Power,
            _ => LefPinUse::Analog,
        });
        lef_pin.ports = vec![LefPort { class: None, layers }];
        mac.pins.push(lef_pin);
    }

    // Cover every other metal shape with an obstruction
    for layer in [Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
        let mut pieces: Vec<Rect> = drawing
            .shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect();
        for pin in drawing.pins.iter().filter(|p| p.layer == layer) {
            pieces = pieces.iter().flat_map(|r| subtract(r, &pin.rect)).collect();
        }
        pieces.sort();
        pieces.dedup();
        if pieces.is_empty() {
            continue;
        }
        mac.obs.push(LefLayerGeometries {
            layer_name: layer.lef_name().into(),
            geometries: pieces.iter().map(lef_rect).collect(),
            vias: vec![],
            except_pg_net: None,
            spacing: None,
            width: None,
        });
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    Ok(lib)
}

pub fn write(drawing: &Drawing, ports: &[&str], path: &Path, source: &str) -> Result<(), String> {
    let text = library(drawing, ports)?
        .to_string()
        .map_err(|e| format!("cannot format LEF: {e:?}"))?;
    let header = format!("# suitra generated this abstract from {source}; rebuild it with `make views`\n");
    crate::write_text(path, &(header + &text))
}
