//! Transistor cell layout check

use crate::layout::check::{Nets, Report};
use crate::layout::device::{self, Flat, Mos, Polarity};
use crate::layout::gds::{self, FlatCell};
use crate::layout::geom::Rect;
use crate::layout::kit::Layer;
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::ops::Range;
use std::path::Path;

/// Layers that carry a net, diffusion pieces among them
const CONDUCTORS: [Layer; 9] = [
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Li1,
    Layer::Met1,
    Layer::Met2,
    Layer::Met3,
    Layer::Met4,
    Layer::Capm,
];

fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

/// Lower-left corner of a rectangle in um, as report lines name places
fn place(rect: &Rect) -> String {
    format!("({}, {}) um", um(rect.x0), um(rect.y0))
}

fn kind(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "nfet",
        Polarity::P => "pfet",
    }
}

/// Tap type that a transistor of this polarity needs around it
fn ring_kind(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "p-tap",
        Polarity::P => "n-tap",
    }
}

fn plural(count: usize, word: &str) -> String {
    if count == 1 {
        format!("1 {word}")
    } else {
        format!("{count} {word}s")
    }
}

/// Pairs (i, j) of a rectangle of `a` and one of `b` that touch or overlap, found by a sweep along x
fn touching(a: &[Rect], b: &[Rect]) -> Vec<(usize, usize)> {
    let sets = [a, b];
    let mut events: Vec<(i64, usize, usize)> = Vec::with_capacity(a.len() + b.len());
    for (side, set) in sets.iter().enumerate() {
        events.extend(set.iter().enumerate().map(|(k, r)| (r.x0, side, k)));
    }
    events.sort_unstable();
    let mut active: [Vec<usize>; 2] = [Vec::new(), Vec::new()];
    let mut pairs = Vec::new();
    for (x, side, k) in events {
        let other = 1 - side;
        active[other].retain(|&m| sets[other][m].x1 >= x);
        let rect = &sets[side][k];
        for &m in &active[other] {
            if rect.touches(&sets[other][m]) {
                pairs.push(if side == 0 { (k, m) } else { (m, k) });
            }
        }
        active[side].push(k);
    }
    pairs
}

/// Pairs of rectangles of one set that touch or overlap, found by a sweep along x
fn touching_within(rects: &[Rect]) -> Vec<(usize, usize)> {
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_unstable_by_key(|&i| rects[i].x0);
    let mut active: Vec<usize> = Vec::new();
    let mut pairs = Vec::new();
    for i in order {
        let x = rects[i].x0;
        active.retain(|&m| rects[m].x1 >= x);
        for &m in &active {
            if rects[i].touches(&rects[m]) {
                pairs.push((m, i));
            }
        }
        active.push(i);
    }
    pairs
}

/// Groups of rectangles that touch one another, each group in index order
fn components(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut sets = Nets::new(rects.len());
    for (a, b) in touching_within(rects) {
        sets.join(a, b);
    }
    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..rects.len() {
        groups.entry(sets.find(i)).or_default().push(i);
    }
    let mut out: Vec<Vec<usize>> = groups.into_values().collect();
    out.sort();
    out
}

fn bounding(rects: impl IntoIterator<Item = Rect>) -> Option<Rect> {
    rects.into_iter().reduce(|a, b| a.union(&b))
}

/// Cells between the distinct edges of some rectangles, by coordinate compression
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    fn new(mut xs: Vec<i64>, mut ys: Vec<i64>) -> Grid {
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Grid { xs, ys }
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn rows(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    fn index(&self, column: usize, row: usize) -> usize {
        row * self.columns() + column
    }

    fn cell(&self, column: usize, row: usize) -> Rect {
        Rect::new(self.xs[column], self.ys[row], self.xs[column + 1], self.ys[row + 1])
    }

    /// Columns and rows of the cells that share area with a rectangle
    fn span(&self, rect: &Rect) -> (Range<usize>, Range<usize>) {
        let range = |edges: &[i64], low: i64, high: i64| {
            let cells = edges.len().saturating_sub(1);
            let start = edges.partition_point(|&e| e <= low).saturating_sub(1);
            let end = edges.partition_point(|&e| e < high).min(cells);
            start..end.max(start)
        };
        (range(&self.xs, rect.x0, rect.x1), range(&self.ys, rect.y0, rect.y1))
    }

    /// Cells covered by any of the rectangles
    fn paint(&self, rects: &[Rect]) -> Vec<bool> {
        let mut cells = vec![false; self.columns() * self.rows()];
        for rect in rects {
            let (columns, rows) = self.span(rect);
            for row in rows {
                for column in columns.clone() {
                    cells[self.index(column, row)] = true;
                }
            }
        }
        cells
    }

    /// Four neighbours of a cell that lie on the grid
    fn neighbours(&self, column: usize, row: usize) -> impl Iterator<Item = (usize, usize)> {
        let (columns, rows) = (self.columns() as i64, self.rows() as i64);
        [(-1, 0), (1, 0), (0, -1), (0, 1)]
            .into_iter()
            .map(move |(dx, dy)| (column as i64 + dx, row as i64 + dy))
            .filter(move |&(c, r)| c >= 0 && r >= 0 && c < columns && r < rows)
            .map(|(c, r)| (c as usize, r as usize))
    }
}

/// Whether the union of `cover` covers all of `target`
fn covered(target: &Rect, cover: &[Rect]) -> bool {
    let parts: Vec<Rect> = cover
        .iter()
        .filter(|c| c.overlaps(target))
        .map(|c| {
            Rect::new(
                c.x0.max(target.x0),
                c.y0.max(target.y0),
                c.x1.min(target.x1),
                c.y1.min(target.y1),
            )
        })
        .collect();
    if parts.is_empty() {
        return false;
    }
    let mut xs = vec![target.x0, target.x1];
    let mut ys = vec![target.y0, target.y1];
    for part in &parts {
        xs.extend([part.x0, part.x1]);
        ys.extend([part.y0, part.y1]);
    }
    Grid::new(xs, ys).paint(&parts).into_iter().all(|c| c)
}

/// Net of a node: its label, or the node itself while it has none
#[derive(Debug, Clone, PartialEq, Eq)]
enum Net {
    Named(String),
    Node(usize),
}

impl Net {
    fn name(&self) -> Option<&str> {
        match self {
            Net::Named(name) => Some(name),
            Net::Node(_) => None,
        }
    }

    fn text(&self) -> &str {
        self.name().unwrap_or("unlabelled")
    }
}

/// Gate region of one finger and the diffusion pieces on its two sides
struct Finger {
    gate: Rect,
    poly: usize,
    /// Conductors of the pieces before and after the gate along the strip
    sides: [usize; 2],
    along_y: bool,
}

/// Connected diffusion of one row segment, with its fingers in order along it
struct Strip {
    bbox: Rect,
    fingers: Vec<usize>,
}

/// Conductors of a flat cell and the nets that join them
struct Trace {
    layers: Vec<Layer>,
    rects: Vec<Rect>,
    nets: Nets,
    names: BTreeMap<usize, String>,
    fingers: Vec<Finger>,
    strips: Vec<Strip>,
    failures: Vec<String>,
}

impl Trace {
    fn add(&mut self, layer: Layer, rect: Rect) -> usize {
        self.layers.push(layer);
        self.rects.push(rect);
        self.layers.len() - 1
    }

    fn ids(&self, layer: Layer) -> Vec<usize> {
        (0..self.layers.len()).filter(|&i| self.layers[i] == layer).collect()
    }

    fn net(&mut self, id: usize) -> Net {
        let root = self.nets.find(id);
        match self.names.get(&root) {
            Some(name) => Net::Named(name.clone()),
            None => Net::Node(root),
        }
    }
}

/// Split the diffusion into strips, gate regions and source-drain pieces, add the pieces as conductors, and
/// return the conductors of each piece
fn cut_diffusion(cell: &FlatCell, trace: &mut Trace) -> Vec<Vec<usize>> {
    let polys = trace.ids(Layer::Poly);
    let diffusion: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Diff)
        .map(|s| s.rect)
        .collect();
    let poly_rects: Vec<Rect> = polys.iter().map(|&i| trace.rects[i]).collect();
    let mut over: Vec<Vec<usize>> = vec![Vec::new(); diffusion.len()];
    for (d, p) in touching(&diffusion, &poly_rects) {
        if diffusion[d].overlaps(&poly_rects[p]) {
            over[d].push(p);
        }
    }

    let mut pieces = Vec::new();
    for members in components(&diffusion) {
        let rects: Vec<Rect> = members.iter().map(|&i| diffusion[i]).collect();
        let bbox = bounding(rects.iter().copied()).expect("a component holds a rectangle");
        let mut crossing: Vec<usize> = members.iter().flat_map(|&i| over[i].iter().copied()).collect();
        crossing.sort_unstable();
        crossing.dedup();

        // Paint the diffusion and the poly over it on one grid
        let mut xs = vec![bbox.x0, bbox.x1];
        let mut ys = vec![bbox.y0, bbox.y1];
        for rect in &rects {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        for &p in &crossing {
            let r = poly_rects[p];
            xs.extend([r.x0.clamp(bbox.x0, bbox.x1), r.x1.clamp(bbox.x0, bbox.x1)]);
            ys.extend([r.y0.clamp(bbox.y0, bbox.y1), r.y1.clamp(bbox.y0, bbox.y1)]);
        }
        let grid = Grid::new(xs, ys);
        let is_diff = grid.paint(&rects);
        let mut poly_at: Vec<Option<usize>> = vec![None; is_diff.len()];
        for &p in &crossing {
            let (columns, rows) = grid.span(&poly_rects[p]);
            for row in rows {
                for column in columns.clone() {
                    poly_at[grid.index(column, row)] = Some(polys[p]);
                }
            }
        }

        // Number the connected pieces and the connected gates
        let gate_cell = |k: usize| is_diff[k] && poly_at[k].is_some();
        let piece_cell = |k: usize| is_diff[k] && poly_at[k].is_none();
        let number = |inside: &dyn Fn(usize) -> bool| {
            let mut labels: Vec<Option<usize>> = vec![None; is_diff.len()];
            let mut count = 0;
            for row in 0..grid.rows() {
                for column in 0..grid.columns() {
                    let start = grid.index(column, row);
                    if !inside(start) || labels[start].is_some() {
                        continue;
                    }
                    labels[start] = Some(count);
                    let mut queue = VecDeque::from([(column, row)]);
                    while let Some((c, r)) = queue.pop_front() {
                        for (nc, nr) in grid.neighbours(c, r) {
                            let k = grid.index(nc, nr);
                            if inside(k) && labels[k].is_none() {
                                labels[k] = Some(count);
                                queue.push_back((nc, nr));
                            }
                        }
                    }
                    count += 1;
                }
            }
            (labels, count)
        };
        let (piece_label, piece_count) = number(&piece_cell);
        let (gate_label, gate_count) = number(&gate_cell);

        // Add each piece as conductors, one rectangle per run of cells down a column
        let mut piece_ids: Vec<Vec<usize>> = vec![Vec::new(); piece_count];
        for column in 0..grid.columns() {
            let mut row = 0;
            while row < grid.rows() {
                let Some(piece) = piece_label[grid.index(column, row)] else {
                    row += 1;
                    continue;
                };
                let start = row;
                while row < grid.rows() && piece_label[grid.index(column, row)] == Some(piece) {
                    row += 1;
                }
                let rect = grid.cell(column, start).union(&grid.cell(column, row - 1));
                piece_ids[piece].push(trace.add(Layer::Diff, rect));
            }
        }

        // Find the extent, the poly and the pieces on each side of every gate
        let mut extent: Vec<Option<Rect>> = vec![None; gate_count];
        let mut poly_of: Vec<usize> = vec![0; gate_count];
        let mut beside: Vec<[BTreeSet<usize>; 4]> = vec![Default::default(); gate_count];
        for row in 0..grid.rows() {
            for column in 0..grid.columns() {
                let k = grid.index(column, row);
                let Some(g) = gate_label[k] else {
                    continue;
                };
                let cell_rect = grid.cell(column, row);
                extent[g] = Some(extent[g].map_or(cell_rect, |e| e.union(&cell_rect)));
                poly_of[g] = poly_at[k].expect("a gate cell lies under poly");
                let sides = [
                    (column > 0).then(|| (column - 1, row)),
                    (column + 1 < grid.columns()).then(|| (column + 1, row)),
                    (row > 0).then(|| (column, row - 1)),
                    (row + 1 < grid.rows()).then(|| (column, row + 1)),
                ];
                for (side, neighbour) in sides.iter().enumerate() {
                    if let Some(piece) = neighbour.and_then(|(c, r)| piece_label[grid.index(c, r)]) {
                        beside[g][side].insert(piece);
                    }
                }
            }
        }

        // Keep the gates that have one piece before them and another after them, along x or along y
        let mut fingers = Vec::new();
        for g in 0..gate_count {
            let gate = extent[g].expect("every gate holds a cell");
            let [west, east, south, north] = &beside[g];
            let single = |set: &BTreeSet<usize>| (set.len() == 1).then(|| *set.iter().next().expect("one piece"));
            let across = match (single(west), single(east), single(south), single(north)) {
                (Some(a), Some(b), None, None) if a != b && south.is_empty() && north.is_empty() => Some((a, b, false)),
                (None, None, Some(a), Some(b)) if a != b && west.is_empty() && east.is_empty() => Some((a, b, true)),
                _ => None,
            };
            let Some((before, after, along_y)) = across else {
                trace.failures.push(format!(
                    "gate at {} has no source and drain on two opposite sides",
                    place(&gate)
                ));
                continue;
            };
            fingers.push(trace.fingers.len());
            trace.fingers.push(Finger {
                gate,
                poly: poly_of[g],
                sides: [piece_ids[before][0], piece_ids[after][0]],
                along_y,
            });
        }
        trace.strips.push(Strip { bbox, fingers });
        pieces.extend(piece_ids);
    }
    pieces
}

/// Conductors of one layer, as rectangles and their conductor numbers
fn layer_rects(trace: &Trace, layer: Layer) -> (Vec<usize>, Vec<Rect>) {
    let ids = trace.ids(layer);
    let rects = ids.iter().map(|&i| trace.rects[i]).collect();
    (ids, rects)
}

/// Conductors of `layer` that share area with each cut
fn landings(trace: &Trace, cuts: &[Rect], layer: Layer) -> Vec<Vec<usize>> {
    let (ids, rects) = layer_rects(trace, layer);
    let mut out = vec![Vec::new(); cuts.len()];
    for (c, k) in touching(cuts, &rects) {
        if cuts[c].overlaps(&rects[k]) {
            out[c].push(ids[k]);
        }
    }
    out
}

/// Trace the conductors of a flat cell into nets and name them from the labels
fn trace(cell: &FlatCell) -> Trace {
    let mut trace = Trace {
        layers: Vec::new(),
        rects: Vec::new(),
        nets: Nets::new(0),
        names: BTreeMap::new(),
        fingers: Vec::new(),
        strips: Vec::new(),
        failures: Vec::new(),
    };
    for shape in &cell.shapes {
        if CONDUCTORS.contains(&shape.layer) && shape.layer != Layer::Diff {
            trace.add(shape.layer, shape.rect);
        }
    }

    // Cut the diffusion into pieces, each one node
    let pieces = cut_diffusion(cell, &mut trace);
    trace.nets = Nets::new(trace.layers.len());
    for ids in &pieces {
        for pair in ids.windows(2) {
            trace.nets.join(pair[0], pair[1]);
        }
    }

    // Join touching shapes of one layer
    for layer in CONDUCTORS.into_iter().filter(|&l| l != Layer::Diff) {
        let (ids, rects) = layer_rects(&trace, layer);
        for (a, b) in touching_within(&rects) {
            trace.nets.join(ids[a], ids[b]);
        }
    }

    // Join the conductors that each cut lands on
    let cuts_of = |layer: Layer| -> Vec<Rect> {
        cell.shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect()
    };
    for (cut, lower, upper) in [
        (Layer::Licon, &[Layer::Diff, Layer::Tap, Layer::Poly][..], Layer::Li1),
        (Layer::Mcon, &[Layer::Li1][..], Layer::Met1),
        (Layer::Via1, &[Layer::Met1][..], Layer::Met2),
        (Layer::Via2, &[Layer::Met2][..], Layer::Met3),
        (Layer::Via3, &[Layer::Met3][..], Layer::Met4),
    ] {
        let cuts = cuts_of(cut);
        let above = landings(&trace, &cuts, upper);
        let mut below = vec![Vec::new(); cuts.len()];
        for &layer in lower {
            for (c, hits) in landings(&trace, &cuts, layer).into_iter().enumerate() {
                below[c].extend(hits);
            }
        }
        let mut lower_names: Vec<&str> = lower.iter().map(|l| l.lef_name()).collect();

        // Take a via 3 on a MIM top plate as the plate's contact, as the capacitor array check does
        if cut == Layer::Via3 {
            for (c, hits) in landings(&trace, &cuts, Layer::Capm).into_iter().enumerate() {
                if !hits.is_empty() {
                    below[c] = hits;
                }
            }
            lower_names.push(Layer::Capm.lef_name());
        }
        let lower_text = match lower_names.split_last() {
            Some((last, [])) => last.to_string(),
            Some((last, rest)) => format!("{} or {last}", rest.join(", ")),
            None => String::new(),
        };
        for (c, rect) in cuts.iter().enumerate() {
            if above[c].is_empty() {
                trace.failures.push(format!(
                    "{} at {} lands on no {}",
                    cut.lef_name(),
                    place(rect),
                    upper.lef_name()
                ));
            }
            if below[c].is_empty() {
                trace.failures.push(format!(
                    "{} at {} lands on no {lower_text}",
                    cut.lef_name(),
                    place(rect)
                ));
            }
            if let Some(&first) = above[c].first() {
                for &id in above[c].iter().chain(&below[c]) {
                    trace.nets.join(first, id);
                }
            }
        }
    }

    // Name the nets from their labels
    let mut found: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
    for layer in Layer::ALL {
        let labels: Vec<&(Layer, i64, i64, String)> = cell.labels.iter().filter(|l| l.0 == layer).collect();
        let spot = |x: i64, y: i64| format!("({}, {}) um", um(x), um(y));
        if !CONDUCTORS.contains(&layer) {
            for (_, x, y, text) in labels {
                trace.failures.push(format!(
                    "label {text} at {} is on {}, which carries no net",
                    spot(*x, *y),
                    layer.lef_name()
                ));
            }
            continue;
        }
        let points: Vec<Rect> = labels.iter().map(|l| Rect::new(l.1, l.2, l.1, l.2)).collect();
        let (ids, rects) = layer_rects(&trace, layer);
        let mut under: Vec<Option<usize>> = vec![None; points.len()];
        for (p, k) in touching(&points, &rects) {
            under[p].get_or_insert(ids[k]);
        }
        for ((_, x, y, text), id) in labels.into_iter().zip(under) {
            match id {
                Some(id) => {
                    found.entry(trace.nets.find(id)).or_default().insert(text.clone());
                }
                None => trace.failures.push(format!(
                    "label {text} at {} lies on no {}",
                    spot(*x, *y),
                    layer.lef_name()
                )),
            }
        }
    }
    for (root, names) in found {
        let mut names = names.into_iter();
        let first = names.next().expect("a labelled net has a name");
        for other in names {
            trace.failures.push(format!("nets {first} and {other} are shorted"));
        }
        trace.names.insert(root, first);
    }
    trace
}

/// Connected tap shapes, with the cells outside them that a flood from beyond their bounding box reaches
struct Ring {
    rects: Vec<Rect>,
    bbox: Rect,
    conductor: usize,
    /// Doping of the tap: P for a p-tap, which nfets need
    doping: Polarity,
    grid: Grid,
    reached: Vec<bool>,
}

impl Ring {
    fn new(rects: Vec<Rect>, conductor: usize, doping: Polarity) -> Ring {
        let bbox = bounding(rects.iter().copied()).expect("a ring holds a rectangle");

        // Leave a margin of cells around the ring to start the flood from
        let mut xs = vec![bbox.x0 - 1, bbox.x1 + 1];
        let mut ys = vec![bbox.y0 - 1, bbox.y1 + 1];
        for rect in &rects {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        let grid = Grid::new(xs, ys);
        let wall = grid.paint(&rects);

        // Flood the uncovered cells from the margin
        let mut reached = vec![false; wall.len()];
        let mut queue = VecDeque::new();
        for row in 0..grid.rows() {
            for column in 0..grid.columns() {
                let border = row == 0 || column == 0 || row + 1 == grid.rows() || column + 1 == grid.columns();
                if border {
                    reached[grid.index(column, row)] = true;
                    queue.push_back((column, row));
                }
            }
        }
        while let Some((column, row)) = queue.pop_front() {
            for (c, r) in grid.neighbours(column, row) {
                let k = grid.index(c, r);
                if !wall[k] && !reached[k] {
                    reached[k] = true;
                    queue.push_back((c, r));
                }
            }
        }
        Ring {
            rects,
            bbox,
            conductor,
            doping,
            grid,
            reached,
        }
    }

    /// Whether the flood from outside stays off every cell of the gate
    fn encloses(&self, gate: &Rect) -> bool {
        if !self.bbox.contains(gate) {
            return false;
        }
        let (columns, rows) = self.grid.span(gate);
        rows.into_iter().all(|row| {
            columns
                .clone()
                .all(|column| !self.reached[self.grid.index(column, row)])
        })
    }
}

/// What the check found for one finger
struct Seen {
    polarity: Option<Polarity>,
    devices: Vec<usize>,
    dummy: bool,
    ring: Option<usize>,
    issues: Vec<String>,
}

/// Devices of the netlist that share polarity, gate and the pair of diffusion nets with device `i`
fn namesakes(netlist: &Flat, i: usize) -> Vec<usize> {
    let mos = &netlist.transistors[i];
    (0..netlist.transistors.len())
        .filter(|&j| {
            let other = &netlist.transistors[j];
            other.polarity == mos.polarity && other.gate == mos.gate && same_pair(other, &mos.drain, &mos.source)
        })
        .collect()
}

fn same_pair(mos: &Mos, a: &str, b: &str) -> bool {
    (mos.drain == a && mos.source == b) || (mos.drain == b && mos.source == a)
}

fn push_once(list: &mut Vec<String>, text: String) {
    if !list.contains(&text) {
        list.push(text);
    }
}

/// Doubled centre sums of a device's gates and their count
fn centre_sum(fingers: &[&Finger]) -> ((i128, i128), i128) {
    let sum = fingers.iter().fold((0i128, 0i128), |(x, y), f| {
        (x + (f.gate.x0 + f.gate.x1) as i128, y + (f.gate.y0 + f.gate.y1) as i128)
    });
    (sum, fingers.len() as i128)
}

/// Check the tap rings, the dummies and the matched pairs of a flat cell against its netlist
pub fn check_cell(cell: &FlatCell, netlist: &Flat, pairs: &[(String, String)]) -> Result<Report, String> {
    if netlist.transistors.is_empty() {
        return Err("the netlist holds no transistor".into());
    }
    let index_of = |name: &str| netlist.transistors.iter().position(|m| m.name == name);
    for (a, b) in pairs {
        for name in [a, b] {
            if index_of(name).is_none() {
                return Err(format!(
                    "the pair {a}, {b} names {name}, which the netlist does not hold"
                ));
            }
        }
    }
    let mut trace = trace(cell);
    let mut report = Report::default();
    report.failures.append(&mut trace.failures);
    let roots: BTreeSet<usize> = (0..trace.layers.len()).map(|i| trace.nets.find(i)).collect();
    report.lines.push(format!(
        "traced {} conductors into {} nets, {} of them labelled",
        trace.layers.len(),
        roots.len(),
        trace.names.len()
    ));
    if trace.fingers.is_empty() {
        report.failures.push("the layout holds no transistor finger".into());
    }
    let of = |layer: Layer| -> Vec<Rect> {
        cell.shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect()
    };
    let implants = Implants {
        nsdm: of(Layer::Nsdm),
        psdm: of(Layer::Psdm),
        nwell: of(Layer::Nwell),
    };

    // Type each connected tap by the implant over it
    let (tap_ids, tap_rects) = layer_rects(&trace, Layer::Tap);
    let mut rings: Vec<Ring> = Vec::new();
    for members in components(&tap_rects) {
        let rects: Vec<Rect> = members.iter().map(|&i| tap_rects[i]).collect();
        let under_p = rects.iter().all(|r| covered(r, &implants.psdm));
        let under_n = rects.iter().all(|r| covered(r, &implants.nsdm));
        let doping = match (under_p, under_n) {
            (true, false) => Polarity::P,
            (false, true) => Polarity::N,
            _ => {
                let bbox = bounding(rects.iter().copied()).expect("a tap holds a rectangle");
                report.failures.push(format!(
                    "tap at {} is not covered by exactly one of psdm and nsdm",
                    place(&bbox)
                ));
                continue;
            }
        };
        rings.push(Ring::new(rects, tap_ids[members[0]], doping));
    }

    // Check the fingers, the strips and the pairs
    let seen = see_fingers(&mut trace, netlist, &rings, &implants, &mut report);
    report_devices(&mut trace, netlist, &rings, &seen, &mut report);
    check_strips(&trace, &seen, &mut report);
    check_pairs(&trace, netlist, &seen, pairs, &mut report);
    Ok(report)
}

/// Implant and well shapes of a cell
struct Implants {
    nsdm: Vec<Rect>,
    psdm: Vec<Rect>,
    nwell: Vec<Rect>,
}

/// Match each finger to the netlist and find the ring around it
fn see_fingers(
    trace: &mut Trace,
    netlist: &Flat,
    rings: &[Ring],
    implants: &Implants,
    report: &mut Report,
) -> Vec<Seen> {
    let (nsdm, psdm, nwell) = (&implants.nsdm, &implants.psdm, &implants.nwell);
    let mut seen: Vec<Seen> = Vec::new();
    for f in 0..trace.fingers.len() {
        let (gate, poly, sides) = (trace.fingers[f].gate, trace.fingers[f].poly, trace.fingers[f].sides);
        let mut issues = Vec::new();

        // Type the finger by the implant over its gate
        let polarity = match (covered(&gate, nsdm), covered(&gate, psdm)) {
            (true, false) => Some(Polarity::N),
            (false, true) => Some(Polarity::P),
            _ => {
                report.failures.push(format!(
                    "gate at {} is not covered by exactly one of nsdm and psdm",
                    place(&gate)
                ));
                None
            }
        };

        // Match the finger by its nets, or take it as a dummy
        let gate_net = trace.net(poly);
        let side_nets = [trace.net(sides[0]), trace.net(sides[1])];
        let dummy = gate_net == side_nets[0] && gate_net == side_nets[1];
        let devices: Vec<usize> = match (polarity, gate_net.name(), side_nets[0].name(), side_nets[1].name()) {
            (Some(p), Some(g), Some(a), Some(b)) => (0..netlist.transistors.len())
                .filter(|&i| {
                    let mos = &netlist.transistors[i];
                    mos.polarity == p && mos.gate == g && same_pair(mos, a, b)
                })
                .collect(),
            _ => Vec::new(),
        };
        let owner = if !devices.is_empty() {
            devices
                .iter()
                .map(|&i| netlist.transistors[i].name.as_str())
                .collect::<Vec<_>>()
                .join("/")
        } else if dummy {
            format!("dummy at {}", place(&gate))
        } else {
            format!("finger at {}", place(&gate))
        };
        let Some(polarity) = polarity else {
            seen.push(Seen {
                polarity,
                devices,
                dummy,
                ring: None,
                issues,
            });
            continue;
        };
        if devices.is_empty() && !dummy {
            issues.push(format!(
                "{owner} matches no {} of the netlist with gate {} and diffusions {} and {}",
                kind(polarity),
                gate_net.text(),
                side_nets[0].text(),
                side_nets[1].text()
            ));
        }

        // Take the body that every matching device agrees on
        let bodies: BTreeSet<&str> = devices.iter().map(|&i| netlist.transistors[i].body.as_str()).collect();
        let body = match bodies.len() {
            0 => None,
            1 => bodies.iter().next().copied(),
            _ => {
                issues.push(format!(
                    "{owner}: devices on the same nets have the bodies {}",
                    bodies.iter().copied().collect::<Vec<_>>().join(" and ")
                ));
                None
            }
        };

        // Pick the innermost closed ring of the right type
        let doping = match polarity {
            Polarity::N => Polarity::P,
            Polarity::P => Polarity::N,
        };
        let around: Vec<usize> = (0..rings.len())
            .filter(|&r| rings[r].doping == doping && rings[r].bbox.contains(&gate))
            .collect();
        let area = |r: &Rect| (r.width() as i128) * (r.height() as i128);
        let ring = around
            .iter()
            .copied()
            .filter(|&r| rings[r].encloses(&gate))
            .min_by_key(|&r| (area(&rings[r].bbox), rings[r].bbox));
        match ring {
            _ if around.is_empty() => issues.push(format!("{owner} lies in no {} ring", ring_kind(polarity))),
            None => issues.push(format!("tap ring of {owner} is open")),
            Some(r) => {
                let net = trace.net(rings[r].conductor);
                if let Some(body) = body.filter(|b| net.name() != Some(*b)) {
                    issues.push(format!(
                        "tap ring of {owner} is tied to {}, not its body {body}",
                        net.text()
                    ));
                }
            }
        }

        // Hold pfets and their rings in an nwell, and nfets out of it
        match polarity {
            Polarity::P => {
                if !covered(&gate, nwell) {
                    issues.push(format!("{owner} lies outside an nwell"));
                }
                if ring.is_some_and(|r| !rings[r].rects.iter().all(|t| covered(t, nwell))) {
                    issues.push(format!("n-tap ring of {owner} lies outside an nwell"));
                }
            }
            Polarity::N => {
                if nwell.iter().any(|w| w.overlaps(&gate)) {
                    issues.push(format!("{owner} lies in an nwell"));
                }
            }
        }
        seen.push(Seen {
            polarity: Some(polarity),
            devices,
            dummy,
            ring,
            issues,
        });
    }
    seen
}

/// Report each group of devices on the same nets, in netlist order, then the fingers that no device owns
fn report_devices(trace: &mut Trace, netlist: &Flat, rings: &[Ring], seen: &[Seen], report: &mut Report) {
    let mut order: Vec<usize> = (0..seen.len()).collect();
    order.sort_by_key(|&f| trace.fingers[f].gate);
    let mut done: BTreeSet<Vec<usize>> = BTreeSet::new();
    for i in 0..netlist.transistors.len() {
        let key = namesakes(netlist, i);
        if !done.insert(key.clone()) {
            continue;
        }
        let owner = key
            .iter()
            .map(|&j| netlist.transistors[j].name.as_str())
            .collect::<Vec<_>>()
            .join("/");
        let expected: usize = key.iter().map(|&j| netlist.transistors[j].fingers as usize).sum();
        let mine: Vec<&Seen> = order.iter().map(|&f| &seen[f]).filter(|s| s.devices == key).collect();

        // Describe the rings of the group's fingers
        let mut found_rings: Vec<String> = Vec::new();
        for s in &mine {
            let text = match (s.ring, s.polarity) {
                (Some(r), Some(p)) => format!(
                    "a closed {} ring on {}",
                    ring_kind(p),
                    trace.net(rings[r].conductor).text()
                ),
                _ => "no closed ring".to_string(),
            };
            push_once(&mut found_rings, text);
        }
        let rings_text = if found_rings.is_empty() {
            String::new()
        } else {
            format!(" in {}", found_rings.join(" and "))
        };
        report.lines.push(format!(
            "{owner}: {} of the netlist's {expected}{rings_text}",
            plural(mine.len(), "finger")
        ));

        // Compare the finger count and gather the fingers' failures
        if mine.len() != expected {
            report.failures.push(format!(
                "{owner} has {} in the layout, not the netlist's {expected}",
                plural(mine.len(), "finger")
            ));
        }
        let mut issues = Vec::new();
        for s in &mine {
            for issue in &s.issues {
                push_once(&mut issues, issue.clone());
            }
        }
        report.failures.extend(issues);
    }

    // Report the fingers that no device owns
    let dummies = seen.iter().filter(|s| s.devices.is_empty() && s.dummy).count();
    report.lines.push(format!(
        "{} with gate and both diffusions on one net",
        plural(dummies, "dummy finger")
    ));
    let mut issues = Vec::new();
    for s in order.iter().map(|&f| &seen[f]).filter(|s| s.devices.is_empty()) {
        for issue in &s.issues {
            push_once(&mut issues, issue.clone());
        }
    }
    report.failures.extend(issues);
}

/// End every strip in a dummy on each side
fn check_strips(trace: &Trace, seen: &[Seen], report: &mut Report) {
    let mut order: Vec<usize> = (0..trace.strips.len()).collect();
    order.sort_by_key(|&s| (trace.strips[s].bbox.x0, trace.strips[s].bbox.y0));
    for s in order {
        let strip = &trace.strips[s];
        let at = place(&strip.bbox);
        let Some(&first) = strip.fingers.first() else {
            report.failures.push(format!("strip at {at} has no gate"));
            continue;
        };
        let along_y = trace.fingers[first].along_y;
        if strip.fingers.iter().any(|&f| trace.fingers[f].along_y != along_y) {
            report
                .failures
                .push(format!("strip at {at} has gates across it in both directions"));
            continue;
        }

        // Order the gates along the strip and test the two at its ends
        let mut fingers = strip.fingers.clone();
        fingers.sort_by_key(|&f| {
            let g = trace.fingers[f].gate;
            if along_y {
                (g.y0, g.x0)
            } else {
                (g.x0, g.y0)
            }
        });
        let ends = if along_y { ["bottom", "top"] } else { ["left", "right"] };
        let ending = [fingers[0], fingers[fingers.len() - 1]];
        let missing: Vec<&str> = ends
            .iter()
            .zip(ending)
            .filter(|(_, f)| !seen[*f].dummy)
            .map(|(end, _)| *end)
            .collect();
        let state = match missing.as_slice() {
            [] => "a dummy on each end".to_string(),
            [end] => format!("no dummy on its {end} end"),
            _ => "no dummy on either end".to_string(),
        };
        report
            .lines
            .push(format!("strip at {at}: {}, {state}", plural(fingers.len(), "gate")));
        for end in missing {
            report
                .failures
                .push(format!("strip at {at} has no dummy on its {end} end"));
        }
    }
}

/// Compare the gate centroids of each matched pair in doubled nm
fn check_pairs(trace: &Trace, netlist: &Flat, seen: &[Seen], pairs: &[(String, String)], report: &mut Report) {
    let index_of = |name: &str| netlist.transistors.iter().position(|m| m.name == name);
    for (a, b) in pairs {
        let mut sums = Vec::new();
        for name in [a, b] {
            let i = index_of(name).expect("pair names were checked");
            let key = namesakes(netlist, i);
            if key.len() > 1 {
                let others: Vec<&str> = key
                    .iter()
                    .filter(|&&j| j != i)
                    .map(|&j| netlist.transistors[j].name.as_str())
                    .collect();
                report.failures.push(format!(
                    "{a} and {b}: {name} shares its nets with {}, so its fingers cannot be told apart",
                    others.join(" and ")
                ));
                continue;
            }

            // Sum the doubled centres of the device's gates
            let fingers: Vec<&Finger> = (0..trace.fingers.len())
                .filter(|&f| seen[f].devices == key)
                .map(|f| &trace.fingers[f])
                .collect();
            if fingers.is_empty() {
                report
                    .failures
                    .push(format!("{a} and {b}: {name} has no finger in the layout"));
                continue;
            }
            let ((sx, sy), n) = centre_sum(&fingers);
            let (cx, cy) = (sx as f64 / (2 * n) as f64, sy as f64 / (2 * n) as f64);
            report.lines.push(format!(
                "{name}: {}, centroid ({:.4}, {:.4}) um",
                plural(n as usize, "finger"),
                cx / 1000.0,
                cy / 1000.0
            ));
            sums.push(((sx, sy), n, (cx, cy)));
        }

        // Compare the sums crosswise, so that no division rounds
        if let [((ax, ay), an, (acx, acy)), ((bx, by), bn, (bcx, bcy))] = sums[..] {
            if ax * bn == bx * an && ay * bn == by * an {
                report.lines.push(format!("{a} and {b}: centroids meet"));
            } else {
                report.failures.push(format!(
                    "{a} and {b}: centroids differ by ({:.3}, {:.3}) nm",
                    bcx - acx,
                    bcy - acy
                ));
            }
        }
    }
}

/// Read a cell's GDS, its hierarchy flattened, and check it against the cell's netlist
pub fn check_file(
    gds_path: &Path,
    cell: &str,
    netlist_path: &Path,
    pairs: &[(String, String)],
) -> Result<Report, String> {
    let text =
        std::fs::read_to_string(netlist_path).map_err(|e| format!("cannot read {}: {e}", netlist_path.display()))?;
    let netlist = device::flatten(&text, cell).map_err(|e| format!("{}: {e}", netlist_path.display()))?;
    let layout = gds::read_flattened(gds_path, cell)?;
    let mut report = check_cell(&layout, &netlist, pairs).map_err(|e| format!("{cell}: {e}"))?;
    report
        .lines
        .insert(0, format!("{cell} layout check of {}", gds_path.display()));
    Ok(report)
}
