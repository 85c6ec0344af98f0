//! Drawn cells

use crate::layout::geom::Rect;
use crate::layout::kit::Layer;

/// Shape of a drawn cell on one layer
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Port of the drawn cell: a pin shape with its label at the centre
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// Drawn cell, with its origin at the lower-left corner of its extent
#[derive(Debug, Clone)]
pub struct Drawing {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// Names of inner nets, written as plain text labels without a pin shape
    pub labels: Vec<Pin>,
    pub extent: Rect,
}
