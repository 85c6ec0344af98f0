//! GDS writing and reading

use crate::layout::drawing::{Drawing, Shape};
use crate::layout::geom::Rect;
use crate::layout::kit::Layer;
use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

/// Fixed library date, so two builds from the same input are byte-identical
const FIXED_DATE: [i16; 6] = [126, 1, 1, 0, 0, 0];

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// Library of one cell, in nanometre database units
pub fn library(drawing: &Drawing) -> GdsLibrary {
    let mut cell = GdsStruct::new(drawing.name.clone());

    // Write the shapes layer by layer
    let mut shapes = drawing.shapes.clone();
    shapes.sort_by_key(|s| (s.layer, s.rect));
    for shape in &shapes {
        let (layer, datatype) = shape.layer.gds();
        cell.elems.push(boundary(layer, datatype, &shape.rect));
    }

    // Write each pin shape with its port label
    for pin in &drawing.pins {
        let (layer, _) = pin.layer.gds();
        let datatype = pin.layer.pin_datatype().expect("pins are on metal");
        cell.elems.push(boundary(layer, datatype, &pin.rect));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer,
            texttype: datatype,
            xy: GdsPoint::new(
                ((pin.rect.x0 + pin.rect.x1) / 2) as i32,
                ((pin.rect.y0 + pin.rect.y1) / 2) as i32,
            ),
            ..Default::default()
        }));
    }

    let mut lib = GdsLibrary::new(drawing.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(cell);
    lib.set_all_dates(GdsDateTime::from(&FIXED_DATE));
    lib
}

pub fn write(drawing: &Drawing, path: &Path) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    }
    library(drawing)
        .save(path)
        .map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}

/// Flat contents of one cell, read back from GDS
#[derive(Debug, Clone, Default)]
pub struct FlatCell {
    pub shapes: Vec<Shape>,
    pub labels: Vec<(Layer, i64, i64, String)>,
}

/// Read the named cell; hierarchy, paths and non-rectangular shapes are refused
pub fn read(path: &Path, cell: &str) -> Result<FlatCell, String> {
    let bytes = std::fs::read(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let lib = GdsLibrary::from_bytes(&bytes).map_err(|e| format!("{} is not readable GDS: {e:?}", path.display()))?;
    let scale = lib.units.db_unit() / 1e-9;
    if (scale - 1.0).abs() > 1e-9 {
        return Err(format!(
            "{}: database unit is {} m, not 1 nm",
            path.display(),
            lib.units.db_unit()
        ));
    }
    let strukt = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| format!("{}: no cell named {cell}", path.display()))?;

    let mut flat = FlatCell::default();
    for elem in &strukt.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let rect = rectangle(&b.xy).ok_or_else(|| {
                    format!(
                        "{}: a shape on {}/{} is not a rectangle",
                        path.display(),
                        b.layer,
                        b.datatype
                    )
                })?;
                if let Some(layer) = Layer::from_gds(b.layer, b.datatype) {
                    flat.shapes.push(Shape { layer, rect });
                }
            }
            GdsElement::GdsTextElem(t) => {
                if let Some(layer) = Layer::from_gds_text(t.layer, t.texttype) {
                    flat.labels
                        .push((layer, t.xy.x as i64, t.xy.y as i64, t.string.clone()));
                }
            }
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                return Err(format!(
                    "{}: {cell} holds cell instances; the check reads a flat cell only",
                    path.display()
                ));
            }
            GdsElement::GdsPath(p) => {
                return Err(format!(
                    "{}: {cell} holds a path on {}/{}; the check reads rectangles only",
                    path.display(),
                    p.layer,
                    p.datatype
                ));
            }
            GdsElement::GdsBox(_) | GdsElement::GdsNode(_) => {}
        }
    }
    Ok(flat)
}

fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let xs: Vec<i64> = points[..4].iter().map(|p| p.x as i64).collect();
    let ys: Vec<i64> = points[..4].iter().map(|p| p.y as i64).collect();
    let rect = Rect::new(
        *xs.iter().min()?,
        *ys.iter().min()?,
        *xs.iter().max()?,
        *ys.iter().max()?,
    );

    // Accept only the four corners of an axis-aligned box
    for i in 0..4 {
        let on_x = xs[i] == rect.x0 || xs[i] == rect.x1;
        let on_y = ys[i] == rect.y0 || ys[i] == rect.y1;
        let next = (i + 1) % 4;
        let axis = xs[i] == xs[next] || ys[i] == ys[next];
        if !(on_x && on_y && axis) {
            return None;
        }
    }
    if rect.width() == 0 || rect.height() == 0 {
        return None;
    }
    Some(rect)
}
