//! Capacitor array placement check

use crate::design::Design;
use crate::layout::cap_array::{Group, CELL_NAME};
use crate::layout::gds::{self, FlatCell};
use crate::layout::geom::Rect;
use crate::layout::kit::Layer;
use std::collections::BTreeMap;
use std::path::Path;

/// Unit found in the layout, with the nets of its plates
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Unit {
    pub rect: Rect,
    pub top: String,
    pub bottom: String,
}

/// Outcome of the check: what it found and what failed
#[derive(Debug, Clone, Default)]
pub struct Report {
    pub lines: Vec<String>,
    pub failures: Vec<String>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }

    pub fn text(&self) -> String {
        let mut out = String::new();
        for line in &self.lines {
            out.push_str(&format!("  {line}\n"));
        }
        for failure in &self.failures {
            out.push_str(&format!("  FAIL {failure}\n"));
        }
        let verdict = if self.passed() { "PASS" } else { "FAIL" };
        out.push_str(&format!("layout check {verdict}\n"));
        out
    }
}

/// Union-find of shapes into nets
pub(crate) struct Nets {
    parent: Vec<usize>,
}

impl Nets {
    pub(crate) fn new(count: usize) -> Nets {
        Nets {
            parent: (0..count).collect(),
        }
    }

    pub(crate) fn find(&mut self, i: usize) -> usize {
        let mut root = i;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        let mut j = i;
        while self.parent[j] != root {
            let next = self.parent[j];
            self.parent[j] = root;
            j = next;
        }
        root
    }

    pub(crate) fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.parent[ra] = rb;
        }
    }
}

/// Trace plates to labelled nets through metals 1 to 4, the vias and the MIM top plate
pub fn units(cell: &FlatCell) -> Result<Vec<Unit>, String> {
    let conductors: Vec<(usize, Layer, Rect)> = cell
        .shapes
        .iter()
        .enumerate()
        .filter(|(_, s)| {
            matches!(
                s.layer,
                Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 | Layer::Capm
            )
        })
        .map(|(i, s)| (i, s.layer, s.rect))
        .collect();
    let mut nets = Nets::new(cell.shapes.len());

    // Join touching shapes of one layer
    let mut by_layer: BTreeMap<Layer, Vec<(usize, Rect)>> = BTreeMap::new();
    for &(i, layer, rect) in &conductors {
        by_layer.entry(layer).or_default().push((i, rect));
    }
    for shapes in by_layer.values() {
        let mut sorted = shapes.clone();
        sorted.sort_by_key(|(_, r)| r.x0);
        for a in 0..sorted.len() {
            for b in a + 1..sorted.len() {
                if sorted[b].1.x0 > sorted[a].1.x1 {
                    break;
                }
                if sorted[a].1.touches(&sorted[b].1) {
                    nets.join(sorted[a].0, sorted[b].0);
                }
            }
        }
    }

    // Join the layers that each via lands on
    let empty = Vec::new();
    let landing = |layer: Layer, via: &Rect| -> Vec<usize> {
        by_layer
            .get(&layer)
            .unwrap_or(&empty)
            .iter()
            .filter(|(_, r)| r.overlaps(via))
            .map(|(i, _)| *i)
            .collect()
    };
    for shape in &cell.shapes {
        let (lower, upper) = match shape.layer {
            Layer::Via1 => (Layer::Met1, Layer::Met2),
            Layer::Via2 => (Layer::Met2, Layer::Met3),
            Layer::Via3 => {
                if landing(Layer::Capm, &shape.rect).is_empty() {
                    (Layer::Met3, Layer::Met4)
                } else {
                    (Layer::Capm, Layer::Met4)
                }
            }
            _ => continue,
        };
        let below = landing(lower, &shape.rect);
        let above = landing(upper, &shape.rect);
        if below.is_empty() || above.is_empty() {
            return Err(format!(
                "a {:?} cut at {:?} lands on no {:?} or no {:?}",
                shape.layer, shape.rect, lower, upper
            ));
        }
        for &i in below.iter().chain(above.iter()) {
            nets.join(i, below[0]);
        }
    }

    // Name the nets from their labels
    let mut names: BTreeMap<usize, String> = BTreeMap::new();
    for (layer, x, y, text) in &cell.labels {
        let Some(&(i, _)) = by_layer
            .get(layer)
            .unwrap_or(&empty)
            .iter()
            .find(|(_, r)| r.contains_point(*x, *y))
        else {
            return Err(format!("label {text} at ({x}, {y}) lies on no {layer:?}"));
        };
        let root = nets.find(i);
        match names.get(&root) {
            Some(other) if other != text => return Err(format!("nets {other} and {text} are shorted")),
            _ => {
                names.insert(root, text.clone());
            }
        }
    }
    let mut name_of = |i: usize| {
        names
            .get(&nets.find(i))
            .cloned()
            .unwrap_or_else(|| "unlabelled".to_string())
    };

    // Read each top plate with the bottom plate under it
    let plates = by_layer.get(&Layer::Met3).cloned().unwrap_or_default();
    let mut found = Vec::new();
    for &(i, layer, rect) in &conductors {
        if layer != Layer::Capm {
            continue;
        }
        let Some(&(j, _)) = plates.iter().find(|(_, r)| r.contains(&rect)) else {
            return Err(format!(
                "the MIM top plate at {rect:?} has no metal-3 bottom plate under it"
            ));
        };
        found.push(Unit {
            rect,
            top: name_of(i),
            bottom: name_of(j),
        });
    }
    if found.is_empty() {
        return Err(format!("{CELL_NAME} holds no MIM unit"));
    }
    Ok(found)
}

/// Distinct values of a uniform grid, or why they are not one
fn grid(values: &[i64], axis: &str) -> Result<Vec<i64>, String> {
    let mut distinct = values.to_vec();
    distinct.sort();
    distinct.dedup();
    if distinct.len() >= 2 {
        let pitch = distinct[1] - distinct[0];
        for pair in distinct.windows(2) {
            if pair[1] - pair[0] != pitch {
                return Err(format!(
                    "units do not lie on one grid: {axis} steps of {} nm and {} nm",
                    pitch,
                    pair[1] - pair[0]
                ));
            }
        }
    }
    Ok(distinct)
}

/// Check the ring and the centroids of a set of units
pub fn check_units(found: &[Unit], design: &Design) -> Report {
    let mut report = Report::default();
    let size = (found[0].rect.width(), found[0].rect.height());
    if let Some(odd) = found.iter().find(|u| (u.rect.width(), u.rect.height()) != size) {
        report.failures.push(format!(
            "units differ in size: {:?} and {:?}",
            size,
            (odd.rect.width(), odd.rect.height())
        ));
        return report;
    }
    let xs = match grid(&found.iter().map(|u| u.rect.x0).collect::<Vec<_>>(), "column") {
        Ok(v) => v,
        Err(e) => {
            report.failures.push(e);
            return report;
        }
    };
    let ys = match grid(&found.iter().map(|u| u.rect.y0).collect::<Vec<_>>(), "row") {
        Ok(v) => v,
        Err(e) => {
            report.failures.push(e);
            return report;
        }
    };
    let (columns, rows) = (xs.len(), ys.len());
    let expected = (
        design.cap_array.core_columns as usize + 2,
        design.cap_array.core_rows as usize + 2,
    );
    report
        .lines
        .push(format!("grid: {columns} x {rows} units of {} x {} nm", size.0, size.1));
    if (columns, rows) != expected {
        report.failures.push(format!(
            "grid is {columns} x {rows} units, not the {} x {} of the core and its ring",
            expected.0, expected.1
        ));
    }

    // Map each unit to its cell
    let mut cells: BTreeMap<(usize, usize), Group> = BTreeMap::new();
    for unit in found {
        let column = xs.binary_search(&unit.rect.x0).unwrap_or(0);
        let row = ys.binary_search(&unit.rect.y0).unwrap_or(0);
        let Some(group) = Group::from_nets(&unit.top, &unit.bottom) else {
            report.failures.push(format!(
                "unit at column {column} row {row} joins {} and {}, which is no group of the array",
                unit.top, unit.bottom
            ));
            continue;
        };
        if cells.insert((column, row), group).is_some() {
            report
                .failures
                .push(format!("two units share column {column} row {row}"));
        }
    }

    // Check the dummy ring
    let mut ring = 0;
    let mut ring_ok = 0;
    for row in 0..rows {
        for column in 0..columns {
            if row != 0 && row != rows - 1 && column != 0 && column != columns - 1 {
                continue;
            }
            ring += 1;
            match cells.get(&(column, row)) {
                None => report
                    .failures
                    .push(format!("dummy ring: no unit at column {column} row {row}")),
                Some(Group::Dummy) => ring_ok += 1,
                Some(g) => report.failures.push(format!(
                    "dummy ring: column {column} row {row} holds {}, not a dummy tied to VSS",
                    g.name()
                )),
            }
        }
    }
    report.lines.push(format!(
        "dummy ring: {ring_ok} of {ring} cells hold a dummy with both plates on VSS"
    ));

    // Compare centroids with the array centre, in doubled nanometres
    let centre = (xs[0] + xs[columns - 1] + size.0, ys[0] + ys[rows - 1] + size.1);
    let doubled = |column: usize, row: usize| (2 * xs[column] + size.0, 2 * ys[row] + size.1);
    let offset = |members: &[(usize, usize)]| {
        let n = members.len() as i64;
        let (sx, sy) = members.iter().fold((0, 0), |(ax, ay), &(c, r)| {
            let (dx, dy) = doubled(c, r);
            (ax + dx, ay + dy)
        });
        ((sx - n * centre.0, sy - n * centre.1), n)
    };
    let members =
        |group: Group| -> Vec<(usize, usize)> { cells.iter().filter(|(_, &g)| g == group).map(|(&k, _)| k).collect() };
    for group in [Group::C1P, Group::C2P, Group::C1N, Group::C2N] {
        let list = members(group);
        if list.is_empty() {
            report.failures.push(format!("{}: no unit", group.name()));
            continue;
        }
        let ((ex, ey), n) = offset(&list);
        let (ox, oy) = (ex as f64 / (2 * n) as f64, ey as f64 / (2 * n) as f64);
        report.lines.push(format!(
            "{}: {} units, centroid offset ({ox:.1}, {oy:.1}) nm",
            group.name(),
            n
        ));
        if ex != 0 || ey != 0 {
            report.failures.push(format!(
                "{}: centroid lies ({ox:.1}, {oy:.1}) nm from the array centre",
                group.name()
            ));
        }
    }

    // Check C3P and C3N as a pair on central cells
    let central = |count: usize| {
        if count.is_multiple_of(2) {
            vec![count / 2 - 1, count / 2]
        } else {
            vec![count / 2]
        }
    };
    let (central_columns, central_rows) = (central(columns), central(rows));
    let mut joint = Vec::new();
    for group in [Group::C3P, Group::C3N] {
        let list = members(group);
        if list.is_empty() {
            report.failures.push(format!("{}: no unit", group.name()));
        }
        for &(c, r) in &list {
            let place = if central_columns.contains(&c) && central_rows.contains(&r) {
                "a central cell"
            } else {
                "off the centre"
            };
            report
                .lines
                .push(format!("{}: unit at column {c} row {r}, {place}", group.name()));
            if !(central_columns.contains(&c) && central_rows.contains(&r)) {
                report.failures.push(format!(
                    "{}: unit at column {c} row {r} is not on a central cell",
                    group.name()
                ));
            }
        }
        joint.extend(list);
    }
    if !joint.is_empty() {
        let ((ex, ey), n) = offset(&joint);
        let (ox, oy) = (ex as f64 / (2 * n) as f64, ey as f64 / (2 * n) as f64);
        report
            .lines
            .push(format!("C3P and C3N: joint centroid offset ({ox:.1}, {oy:.1}) nm"));
        if ex != 0 || ey != 0 {
            report.failures.push(format!(
                "C3P and C3N: joint centroid lies ({ox:.1}, {oy:.1}) nm from the array centre"
            ));
        }
    }
    report
}

/// Read a GDS and check its capacitor array
pub fn check_file(path: &Path, design: &Design) -> Result<Report, String> {
    let cell = gds::read(path, CELL_NAME)?;
    let found = units(&cell)?;
    let mut report = check_units(&found, design);
    report
        .lines
        .insert(0, format!("{CELL_NAME} layout check of {}", path.display()));
    Ok(report)
}
