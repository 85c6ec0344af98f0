//! GDS writing and reading

use crate::layout::drawing::{Drawing, Shape};
use crate::layout::geom::Rect;
use crate::layout::kit::Layer;
use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsTextElem, GdsUnits};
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

    // Name the inner nets with plain labels
    for label in &drawing.labels {
        let (layer, _) = label.layer.gds();
        let texttype = label.layer.label_datatype().expect("labels are on metal");
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.name.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(
                ((label.rect.x0 + label.rect.x1) / 2) as i32,
                ((label.rect.y0 + label.rect.y1) / 2) as i32,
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
    let lib = load(path)?;
    let mut flat = FlatCell::default();
    let reader = Reader {
        lib: &lib,
        path,
        hierarchy: false,
    };
    reader.collect(cell, &Transform::IDENTITY, &mut flat, &mut Vec::new())?;
    Ok(flat)
}

/// Read the named cell with every cell it places, flattened through their transforms
///
/// References may rotate by multiples of 90 degrees and reflect, at magnification 1 only.
pub fn read_flattened(path: &Path, cell: &str) -> Result<FlatCell, String> {
    let lib = load(path)?;
    let mut flat = FlatCell::default();
    let reader = Reader {
        lib: &lib,
        path,
        hierarchy: true,
    };
    reader.collect(cell, &Transform::IDENTITY, &mut flat, &mut Vec::new())?;
    Ok(flat)
}

/// Read a library whose database unit is 1 nm
fn load(path: &Path) -> Result<GdsLibrary, String> {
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
    Ok(lib)
}

/// Placement of a cell in its parent: a rotation or reflection matrix, then a shift
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Transform {
    xx: i64,
    xy: i64,
    yx: i64,
    yy: i64,
    dx: i64,
    dy: i64,
}

impl Transform {
    const IDENTITY: Transform = Transform {
        xx: 1,
        xy: 0,
        yx: 0,
        yy: 1,
        dx: 0,
        dy: 0,
    };

    fn point(&self, x: i64, y: i64) -> (i64, i64) {
        (self.xx * x + self.xy * y + self.dx, self.yx * x + self.yy * y + self.dy)
    }

    fn rect(&self, rect: &Rect) -> Rect {
        let (x0, y0) = self.point(rect.x0, rect.y0);
        let (x1, y1) = self.point(rect.x1, rect.y1);
        Rect::new(x0, y0, x1, y1)
    }

    /// This placement seen from the parent that `outer` places
    fn within(&self, outer: &Transform) -> Transform {
        let (dx, dy) = outer.point(self.dx, self.dy);
        Transform {
            xx: outer.xx * self.xx + outer.xy * self.yx,
            xy: outer.xx * self.xy + outer.xy * self.yy,
            yx: outer.yx * self.xx + outer.yy * self.yx,
            yy: outer.yx * self.xy + outer.yy * self.yy,
            dx,
            dy,
        }
    }
}

/// Walk of a library's cells, with or without their references
struct Reader<'a> {
    lib: &'a GdsLibrary,
    path: &'a Path,
    hierarchy: bool,
}

impl Reader<'_> {
    /// Placement of one reference at (x, y), or why it is refused
    fn placement(
        &self,
        strans: &Option<GdsStrans>,
        x: i32,
        y: i32,
        parent: &str,
        child: &str,
    ) -> Result<Transform, String> {
        let refuse = |what: &str| {
            format!(
                "{}: {parent} places {child} {what}; the check reads 90-degree rotations and reflections at magnification 1 only",
                self.path.display()
            )
        };
        let (mut reflected, mut angle) = (false, 0.0);
        if let Some(strans) = strans {
            if strans.abs_mag || strans.abs_angle {
                return Err(refuse("with an absolute magnification or angle"));
            }
            if strans.mag.is_some_and(|m| (m - 1.0).abs() > 1e-12) {
                return Err(refuse(&format!("at magnification {}", strans.mag.unwrap_or(1.0))));
            }
            reflected = strans.reflected;
            angle = strans.angle.unwrap_or(0.0);
        }

        // Take the angle as a whole number of quarter turns
        let quarters = angle / 90.0;
        if !quarters.is_finite() || (quarters - quarters.round()).abs() > 1e-9 {
            return Err(refuse(&format!("at {angle} degrees")));
        }
        let (cos, sin) = match (quarters.round() as i64).rem_euclid(4) {
            0 => (1, 0),
            1 => (0, 1),
            2 => (-1, 0),
            _ => (0, -1),
        };

        // Reflect about the x axis before the rotation
        let flip = if reflected { -1 } else { 1 };
        Ok(Transform {
            xx: cos,
            xy: -sin * flip,
            yx: sin,
            yy: cos * flip,
            dx: x as i64,
            dy: y as i64,
        })
    }

    /// Add the shapes and labels of `cell`, placed by `transform`, to `flat`
    fn collect(
        &self,
        cell: &str,
        transform: &Transform,
        flat: &mut FlatCell,
        stack: &mut Vec<String>,
    ) -> Result<(), String> {
        let path = self.path.display();
        let strukt = self
            .lib
            .structs
            .iter()
            .find(|s| s.name == cell)
            .ok_or_else(|| format!("{path}: no cell named {cell}"))?;
        if stack.iter().any(|c| c == cell) {
            return Err(format!("{path}: {cell} places itself through {}", stack.join(", ")));
        }
        stack.push(cell.to_string());
        for elem in &strukt.elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    let rect = rectangle(&b.xy)
                        .ok_or_else(|| format!("{path}: a shape on {}/{} is not a rectangle", b.layer, b.datatype))?;
                    if let Some(layer) = Layer::from_gds(b.layer, b.datatype) {
                        flat.shapes.push(Shape {
                            layer,
                            rect: transform.rect(&rect),
                        });
                    }
                }
                GdsElement::GdsTextElem(t) => {
                    if let Some(layer) = Layer::from_gds_text(t.layer, t.texttype) {
                        let (x, y) = transform.point(t.xy.x as i64, t.xy.y as i64);
                        flat.labels.push((layer, x, y, t.string.clone()));
                    }
                }
                GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) if !self.hierarchy => {
                    return Err(format!(
                        "{path}: {cell} holds cell instances; the check reads a flat cell only"
                    ));
                }
                GdsElement::GdsStructRef(r) => {
                    let placed = self.placement(&r.strans, r.xy.x, r.xy.y, cell, &r.name)?;
                    self.collect(&r.name, &placed.within(transform), flat, stack)?;
                }
                GdsElement::GdsArrayRef(a) => {
                    if a.cols <= 0 || a.rows <= 0 {
                        return Err(format!(
                            "{path}: {cell} places an array of {} by {} {}",
                            a.cols, a.rows, a.name
                        ));
                    }

                    // Split the array's corner points into steps along its columns and rows
                    let (cols, rows) = (a.cols as i64, a.rows as i64);
                    let [origin, across, up] = &a.xy;
                    let span = |p: &GdsPoint, count: i64| -> Result<(i64, i64), String> {
                        let (sx, sy) = (p.x as i64 - origin.x as i64, p.y as i64 - origin.y as i64);
                        if sx % count != 0 || sy % count != 0 {
                            return Err(format!(
                                "{path}: {cell} places an array of {} whose pitch is not a whole number of database units",
                                a.name
                            ));
                        }
                        Ok((sx / count, sy / count))
                    };
                    let (column_step, row_step) = (span(across, cols)?, span(up, rows)?);
                    let mut placed = self.placement(&a.strans, 0, 0, cell, &a.name)?;
                    for row in 0..rows {
                        for col in 0..cols {
                            placed.dx = origin.x as i64 + col * column_step.0 + row * row_step.0;
                            placed.dy = origin.y as i64 + col * column_step.1 + row * row_step.1;
                            self.collect(&a.name, &placed.within(transform), flat, stack)?;
                        }
                    }
                }
                GdsElement::GdsPath(p) => {
                    return Err(format!(
                        "{path}: {cell} holds a path on {}/{}; the check reads rectangles only",
                        p.layer, p.datatype
                    ));
                }
                GdsElement::GdsBox(_) | GdsElement::GdsNode(_) => {}
            }
        }
        stack.pop();
        Ok(())
    }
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
