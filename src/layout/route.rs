//! Transistor cells routed on spines

use crate::layout::device::{self, Flat, GroupPlan, Mim, Routing, Side, Spine, Terminal, STUB_WIDTH};
use crate::layout::drawing::{Drawing, Pin, Shape};
use crate::layout::geom::Rect;
use crate::layout::kit::{rule, Layer};
use std::collections::{BTreeMap, BTreeSet};

/// Two MIM blocks placed as mirror images, `columns` by `rows` units each, the left one first
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MimPair {
    pub left: String,
    pub right: String,
    pub columns: usize,
    pub rows: usize,
}

/// Groups placed side by side in one band, the group `centred` on the cell's vertical axis
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Band {
    pub groups: Vec<GroupPlan>,
    pub centred: usize,
}

impl Band {
    pub fn one(group: GroupPlan) -> Band {
        Band {
            groups: vec![group],
            centred: 0,
        }
    }
}

/// Floorplan of a transistor cell: bands of ringed groups stacked bottom to top, MIM pairs from the axis
/// outward above them, and the mirror pairs of nets whose spines lie on either side
#[derive(Debug, Clone, Default)]
pub struct CellPlan {
    pub bands: Vec<Band>,
    pub mims: Vec<MimPair>,
    pub mirror: Vec<(String, String)>,
}

impl CellPlan {
    pub fn groups(&self) -> Vec<GroupPlan> {
        self.bands.iter().flat_map(|b| b.groups.iter().cloned()).collect()
    }
}

/// Width and pitch of the vertical metal 3 spines
const SPINE_WIDTH: i64 = 400;
const SPINE_PITCH: i64 = 800;
/// Core to the innermost margin spine, above the MIM top plate's clearance to unrelated metal 3 (capm.11)
const CORE_TO_SPINE: i64 = 2000;
/// Metal 2 pad of a via 2 on a track, long along the track (via2.4a) and wide across it (via2.4)
const VIA2_PAD_LONG: i64 = 2 * device::VIA2_PAD_HALF;
const VIA2_PAD_WIDE: i64 = rule::VIA2_SIZE + 2 * 40;
/// Gap between two MIM units of a block, above the least capm spacing (capm.2a)
const UNIT_GAP: i64 = 1200;
/// Gap between MIM blocks, and between the two blocks at the axis
const BLOCK_GAP: i64 = 2000;
/// Metal 4 strap over each column of a block, and the bar that joins the straps above the block
const STRAP_WIDTH: i64 = 800;
const BAR_GAP: i64 = 600;
/// Lines that carry the plates to their spines: metal 2 below the blocks, metal 4 above
const SOUTH_WIDTH: i64 = 400;
const SOUTH_PITCH: i64 = 1000;
const NORTH_WIDTH: i64 = 800;
const NORTH_PITCH: i64 = 1600;
/// Metal 3 tab from a bottom plate down to its line
const TAB_WIDTH: i64 = 600;
/// Top group to the lowest line below the blocks, the highest line to the top edge, and the lowest
/// group to the pins at the bottom edge
const BAND_CLEARANCE: i64 = 2000;
const PIN_LENGTH: i64 = 1000;

/// One MIM block as drawn: its device, its rectangle, and where its plates leave it
struct Block {
    mim: Mim,
    order: usize,
    sheet: Rect,
    tab_x: i64,
    riser_x: i64,
}

fn via2_pad(x: i64, y: i64) -> [Shape; 2] {
    [
        Shape {
            layer: Layer::Via2,
            rect: Rect::centred(x, y, rule::VIA2_SIZE, rule::VIA2_SIZE),
        },
        Shape {
            layer: Layer::Met2,
            rect: Rect::centred(x, y, VIA2_PAD_LONG, VIA2_PAD_WIDE),
        },
    ]
}

/// x offsets of a band's groups that put the centred group on the axis, from their extents
fn band_offsets(band: &Band, extents: &[Rect]) -> Result<Vec<i64>, String> {
    let c = band.centred;
    if c >= extents.len() {
        return Err(format!("a band of {} groups centres group {c}", extents.len()));
    }
    let mut dx = vec![0; extents.len()];
    for i in c + 1..extents.len() {
        dx[i] = dx[i - 1] + extents[i - 1].x1 + rule::HV_NWELL_SPACE - extents[i].x0;
    }
    for i in (0..c).rev() {
        dx[i] = dx[i + 1] + extents[i + 1].x0 - rule::HV_NWELL_SPACE - extents[i].x1;
    }
    Ok(dx)
}

/// Nearest free spine slot to `preferred`, searching outward; a pair takes the slots at -k and +k
fn free_slot(taken: &BTreeSet<i64>, preferred: i64, limit: i64, paired: bool) -> Option<i64> {
    let start = if paired { preferred.max(1) } else { preferred };
    for step in 0..=2 * limit {
        let k = if step % 2 == 0 { start + step / 2 } else { start - (step + 1) / 2 };
        if k.abs() > limit || (paired && k < 1) {
            continue;
        }
        let free = !taken.contains(&k) && (!paired || !taken.contains(&-k));
        if free {
            return Some(k);
        }
    }
    None
}

/// Draw a transistor cell from its netlist: every transistor and MIM unit exactly once, every net that
/// leaves its row on a spine, and every port a metal 3 pin at the bottom edge
pub fn draw_cell(netlist: &str, name: &str, plan: &CellPlan) -> Result<Drawing, String> {
    let flat = device::flatten(netlist, name)?;
    let devices = &flat.transistors;
    let groups = plan.groups();
    device::check_placed(name, &groups, devices)?;
    let blocks_of = check_mims(name, &flat, plan)?;

    // Pair the mirror nets both ways
    let mut mirror: BTreeMap<String, String> = BTreeMap::new();
    for (a, b) in &plan.mirror {
        mirror.insert(a.clone(), b.clone());
        mirror.insert(b.clone(), a.clone());
    }

    // Draw every group once unrouted, for its extent, and place the bands' groups side by side
    let unrouted = Routing::default();
    let mut offsets: Vec<i64> = Vec::new();
    let mut core = 0;
    for band in &plan.bands {
        let extents = band
            .groups
            .iter()
            .map(|g| device::draw_group(g, devices, &unrouted).map(|d| d.extent))
            .collect::<Result<Vec<_>, _>>()
            .map_err(|e| format!("{name}: {e}"))?;
        let dx = band_offsets(band, &extents).map_err(|e| format!("{name}: {e}"))?;
        for (extent, &x) in extents.iter().zip(&dx) {
            core = core.max(extent.x1 + x).max(-(extent.x0 + x));
        }
        offsets.extend(dx);
    }

    // Count the rows, plates and rings that each net reaches, and where its stubs lie on average
    let mut reach: BTreeMap<String, usize> = BTreeMap::new();
    let mut mean: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for (group, &dx) in groups.iter().zip(&offsets) {
        let rows = device::stub_positions(std::slice::from_ref(group), devices).map_err(|e| format!("{name}: {e}"))?;
        for row in &rows {
            let nets: BTreeSet<&String> = row.iter().map(|(n, _)| n).collect();
            for net in nets {
                *reach.entry(net.clone()).or_default() += 1;
            }
            for (net, x) in row {
                let entry = mean.entry(net.clone()).or_default();
                entry.0 += x + dx;
                entry.1 += 1;
            }
        }
        *reach.entry(group.body.clone()).or_default() += 1;
    }
    for mim in &flat.mims {
        *reach.entry(mim.top.clone()).or_default() += 1;
        *reach.entry(mim.bottom.clone()).or_default() += 1;
    }
    for port in &flat.ports {
        if !reach.contains_key(port) {
            return Err(format!("{name}: port {port} reaches no drawn device"));
        }
    }
    let average = |net: &str| mean.get(net).map(|&(sum, n)| sum / n.max(1)).unwrap_or(0);

    // Give a spine to every port and every net that leaves its row: top plates in the margin beside the
    // capacitors, every other net over the core near its stubs, mirror pairs at mirrored places
    let needs = |net: &String| flat.ports.contains(net) || reach.get(net).copied().unwrap_or(0) >= 2;
    let tops: BTreeSet<&String> = flat.mims.iter().map(|m| &m.top).collect();
    let mut spines: BTreeMap<String, Spine> = BTreeMap::new();
    let mut taken: BTreeSet<i64> = BTreeSet::new();
    let limit = (core - SPINE_PITCH) / SPINE_PITCH;
    let pairs: Vec<(String, String)> = plan
        .mirror
        .iter()
        .filter(|(a, b)| needs(a) || needs(b))
        .cloned()
        .collect();
    for (a, b) in &pairs {
        if tops.contains(a) || tops.contains(b) {
            spines.insert(a.clone(), Spine::Margin(Side::Left));
            spines.insert(b.clone(), Spine::Margin(Side::Right));
            continue;
        }
        let half = (average(b) - average(a)).abs() / 2;
        let k = free_slot(&taken, (half + SPINE_PITCH / 2) / SPINE_PITCH, limit, true)
            .ok_or_else(|| format!("{name}: no free spine slots for {a} and {b}"))?;
        taken.extend([k, -k]);
        spines.insert(a.clone(), Spine::At(-k * SPINE_PITCH));
        spines.insert(b.clone(), Spine::At(k * SPINE_PITCH));
    }
    for net in reach.keys().filter(|n| needs(n)) {
        if spines.contains_key(net) {
            continue;
        }
        let x = average(net);
        if tops.contains(net) {
            let side = if x > 0 { Side::Right } else { Side::Left };
            spines.insert(net.clone(), Spine::Margin(side));
            continue;
        }
        let preferred = (x + x.signum() * SPINE_PITCH / 2) / SPINE_PITCH;
        let k = free_slot(&taken, preferred, limit, false)
            .ok_or_else(|| format!("{name}: no free spine slot for {net}"))?;
        taken.insert(k);
        spines.insert(net.clone(), Spine::At(k * SPINE_PITCH));
    }
    let routing = Routing { spines, mirror };

    // Stack the bands bottom to top, each group routed in its own frame
    let mut shapes: Vec<Shape> = Vec::new();
    let mut terminals: Vec<(usize, Terminal)> = Vec::new();
    let mut extents: Vec<Rect> = Vec::new();
    let mut y = 0;
    let mut index = 0;
    for band in &plan.bands {
        let mut drawn = Vec::new();
        for group in &band.groups {
            let dx = offsets[index];
            index += 1;
            let group = device::draw_group(group, devices, &routing.shifted(dx)).map_err(|e| format!("{name}: {e}"))?;
            drawn.push((group, dx));
        }
        let bottom = drawn.iter().map(|(g, _)| g.extent.y0).min().unwrap_or(0);
        let mut top = y;
        for (group, dx) in drawn {
            let dy = y - bottom;
            shapes.extend(group.shapes.iter().map(|s| Shape {
                layer: s.layer,
                rect: s.rect.translate(dx, dy),
            }));
            let own = extents.len();
            terminals.extend(group.terminals.iter().map(|t| {
                let moved = Terminal {
                    net: t.net.clone(),
                    y: t.y + dy,
                    x0: t.x0 + dx,
                    x1: t.x1 + dx,
                };
                (own, moved)
            }));
            extents.push(group.extent.translate(dx, dy));
            top = top.max(group.extent.y1 + dy);
        }
        y = top + rule::HV_NWELL_SPACE;
    }
    let groups_top = y - rule::HV_NWELL_SPACE;

    // Give each bottom-plate net a metal 2 line below the blocks, a mirror pair one line
    let mut line_of: BTreeMap<String, usize> = BTreeMap::new();
    let mut lines = 0;
    for net in bottom_nets(&blocks_of) {
        let shared = routing.mirror.get(&net).and_then(|p| line_of.get(p)).copied();
        let k = shared.unwrap_or_else(|| {
            lines += 1;
            lines - 1
        });
        line_of.insert(net, k);
    }
    let band_y = groups_top + BAND_CLEARANCE + lines as i64 * SOUTH_PITCH + BAND_CLEARANCE;
    let south_y: BTreeMap<String, i64> = line_of
        .iter()
        .map(|(net, &k)| (net.clone(), band_y - BAND_CLEARANCE - k as i64 * SOUTH_PITCH - SOUTH_WIDTH / 2))
        .collect();

    // Lay the MIM blocks out from the axis outward
    let mut blocks: Vec<Block> = Vec::new();
    let mut offset = [BLOCK_GAP / 2, BLOCK_GAP / 2];
    let mut half_width = core;
    for (order, (pair, left, right)) in blocks_of.iter().enumerate() {
        for (mim, side) in [(left, Side::Left), (right, Side::Right)] {
            let k = side as usize;
            let block = draw_block(mim, side, order, pair, offset[k], band_y, &mut shapes);
            offset[k] += block.sheet.width() + BLOCK_GAP;
            half_width = half_width.max(block.sheet.x1).max(-block.sheet.x0);
            blocks.push(block);
        }
    }

    // Place the margin spines beyond the core and the blocks, mirror pairs at equal distances
    let mut slots = [0usize, 0usize];
    let mut spine_x: BTreeMap<String, i64> = BTreeMap::new();
    let first = half_width + CORE_TO_SPINE + SPINE_WIDTH / 2;
    let margin_x = |side: Side, slot: usize| {
        let x = first + slot as i64 * SPINE_PITCH;
        match side {
            Side::Left => -x,
            Side::Right => x,
        }
    };
    for (a, b) in &pairs {
        if let Some(Spine::Margin(_)) = routing.spines.get(a) {
            let slot = slots[0].max(slots[1]);
            spine_x.insert(a.clone(), margin_x(Side::Left, slot));
            spine_x.insert(b.clone(), margin_x(Side::Right, slot));
            slots = [slot + 1, slot + 1];
        }
    }
    for (net, spine) in &routing.spines {
        match *spine {
            Spine::At(x) => {
                spine_x.insert(net.clone(), x);
            }
            Spine::Margin(side) if !spine_x.contains_key(net) => {
                let k = side as usize;
                spine_x.insert(net.clone(), margin_x(side, slots[k]));
                slots[k] += 1;
            }
            Spine::Margin(_) => {}
        }
    }

    // Carry every track end on to its spine with a via 2
    let half = STUB_WIDTH / 2;
    let mut vias: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    let mut local: Vec<&Terminal> = Vec::new();
    for (own, terminal) in &terminals {
        let Some(&x) = spine_x.get(&terminal.net) else {
            local.push(terminal);
            continue;
        };
        let reach = if x < terminal.x0 {
            Some((x - VIA2_PAD_LONG / 2, terminal.x0))
        } else if x > terminal.x1 {
            Some((terminal.x1, x + VIA2_PAD_LONG / 2))
        } else {
            None
        };
        if let Some((x0, x1)) = reach {
            let wire = Rect::new(x0, terminal.y - half, x1, terminal.y + half);
            if let Some(k) = (0..extents.len()).find(|&k| k != *own && extents[k].overlaps(&wire)) {
                return Err(format!(
                    "{name}: the track of {} at y = {} nm would cross group {k} on its way to its spine",
                    terminal.net, terminal.y
                ));
            }
            shapes.push(Shape {
                layer: Layer::Met2,
                rect: Rect::new(x0, terminal.y - half, x1, terminal.y + half),
            });
        }
        shapes.extend(via2_pad(x, terminal.y));
        vias.entry(terminal.net.clone()).or_default().push(terminal.y);
    }

    // Run each bottom plate down to its metal 2 line and on to its spine
    for (net, &y) in &south_y {
        let spine = *spine_x
            .get(net)
            .ok_or_else(|| format!("{name}: plate net {net} has no spine"))?;
        let tabs: Vec<i64> = blocks.iter().filter(|b| &b.mim.bottom == net).map(|b| b.tab_x).collect();
        let x0 = tabs.iter().copied().chain([spine]).min().unwrap_or(spine);
        let x1 = tabs.iter().copied().chain([spine]).max().unwrap_or(spine);
        shapes.push(Shape {
            layer: Layer::Met2,
            rect: Rect::new(
                x0 - VIA2_PAD_LONG / 2,
                y - SOUTH_WIDTH / 2,
                x1 + VIA2_PAD_LONG / 2,
                y + SOUTH_WIDTH / 2,
            ),
        });
        shapes.extend(via2_pad(spine, y));
        vias.entry(net.clone()).or_default().push(y);
        for block in blocks.iter().filter(|b| &b.mim.bottom == net) {
            shapes.push(Shape {
                layer: Layer::Met3,
                rect: Rect::new(
                    block.tab_x - TAB_WIDTH / 2,
                    y - TAB_WIDTH / 2,
                    block.tab_x + TAB_WIDTH / 2,
                    block.sheet.y0,
                ),
            });
            shapes.extend(via2_pad(block.tab_x, y));
        }
    }

    // Raise each top plate to its metal 4 line, the outermost block's line lowest, and drop a via 3 on its spine
    let block_top = blocks.iter().map(|b| b.sheet.y1).max().unwrap_or(groups_top);
    let levels = blocks_of.len();
    let mut north_top = block_top;
    let mut top_nets: BTreeMap<String, (i64, Vec<i64>)> = BTreeMap::new();
    for block in &blocks {
        let y = block_top + BAR_GAP + STRAP_WIDTH + BAND_CLEARANCE + (levels - 1 - block.order) as i64 * NORTH_PITCH;
        let entry = top_nets.entry(block.mim.top.clone()).or_insert((y, Vec::new()));
        if entry.0 != y {
            return Err(format!(
                "{name}: top plate net {} reaches blocks at different distances from the axis",
                block.mim.top
            ));
        }
        entry.1.push(block.riser_x);
        let bar_y = block.sheet.y1 + BAR_GAP;
        shapes.push(Shape {
            layer: Layer::Met4,
            rect: Rect::new(
                block.riser_x - STRAP_WIDTH / 2,
                bar_y,
                block.riser_x + STRAP_WIDTH / 2,
                y + NORTH_WIDTH / 2,
            ),
        });
        north_top = north_top.max(y + NORTH_WIDTH / 2);
    }
    for (net, (y, risers)) in &top_nets {
        let spine = *spine_x
            .get(net)
            .ok_or_else(|| format!("{name}: plate net {net} has no spine"))?;
        let x0 = risers.iter().copied().chain([spine]).min().unwrap_or(spine) - STRAP_WIDTH / 2;
        let x1 = risers.iter().copied().chain([spine]).max().unwrap_or(spine) + STRAP_WIDTH / 2;
        shapes.push(Shape {
            layer: Layer::Met4,
            rect: Rect::new(x0, y - NORTH_WIDTH / 2, x1, y + NORTH_WIDTH / 2),
        });
        shapes.push(Shape {
            layer: Layer::Via3,
            rect: Rect::centred(spine, *y, rule::VIA3_SIZE, rule::VIA3_SIZE),
        });
        vias.entry(net.clone()).or_default().push(*y);
    }

    // Draw each spine from its lowest via to its highest, mirror pairs alike, and ports down to the pin edge
    let bottom = -BAND_CLEARANCE - PIN_LENGTH;
    let mut pins: Vec<Pin> = Vec::new();
    let mut labels: Vec<Pin> = Vec::new();
    for (net, &x) in &spine_x {
        let mut ys = vias.get(net).cloned().unwrap_or_default();
        if let Some(partner) = routing.mirror.get(net) {
            ys.extend(vias.get(partner).cloned().unwrap_or_default());
        }
        let port = flat.ports.contains(net) || routing.mirror.get(net).is_some_and(|p| flat.ports.contains(p));
        let (Some(&lo), Some(&hi)) = (ys.iter().min(), ys.iter().max()) else {
            return Err(format!("{name}: net {net} has a spine but nothing on it"));
        };
        let y0 = if port { bottom } else { lo - VIA2_PAD_LONG / 2 };
        let y1 = hi + VIA2_PAD_LONG / 2;
        shapes.push(Shape {
            layer: Layer::Met3,
            rect: Rect::new(x - SPINE_WIDTH / 2, y0, x + SPINE_WIDTH / 2, y1),
        });
        let mark = Pin {
            name: net.clone(),
            layer: Layer::Met3,
            rect: Rect::new(x - SPINE_WIDTH / 2, y0, x + SPINE_WIDTH / 2, y0 + PIN_LENGTH),
        };
        if flat.ports.contains(net) {
            pins.push(mark);
        } else {
            labels.push(mark);
        }
    }

    // Name the nets that stay in one row on their track
    let mut named: BTreeSet<&String> = BTreeSet::new();
    for terminal in local {
        if named.insert(&terminal.net) {
            labels.push(Pin {
                name: terminal.net.clone(),
                layer: Layer::Met2,
                rect: Rect::new(terminal.x0, terminal.y - half, terminal.x1, terminal.y + half),
            });
        }
    }
    finish(name, shapes, pins, labels)
}

/// Check that the plan places every MIM of the netlist once, as mirror pairs that fit their blocks
fn check_mims<'a>(name: &str, flat: &'a Flat, plan: &'a CellPlan) -> Result<Vec<(&'a MimPair, Mim, Mim)>, String> {
    let find = |device: &str| {
        flat.mims
            .iter()
            .find(|m| m.name == device)
            .cloned()
            .ok_or_else(|| format!("{name}: the plan places {device}, which the netlist does not hold"))
    };
    let mut out = Vec::new();
    let mut placed: Vec<&str> = Vec::new();
    for pair in &plan.mims {
        let (left, right) = (find(&pair.left)?, find(&pair.right)?);
        if (left.width, left.length, left.units) != (right.width, right.length, right.units) {
            return Err(format!(
                "{name}: {} and {} differ in size or units, so they are no mirror pair",
                left.name, right.name
            ));
        }
        if left.units as usize > pair.columns * pair.rows {
            return Err(format!(
                "{name}: {} has {} units, more than its {} by {} block",
                left.name, left.units, pair.columns, pair.rows
            ));
        }
        placed.extend([pair.left.as_str(), pair.right.as_str()]);
        out.push((pair, left, right));
    }
    for mim in &flat.mims {
        match placed.iter().filter(|&&n| n == mim.name).count() {
            1 => {}
            0 => return Err(format!("{name}: {} is in no MIM block", mim.name)),
            n => return Err(format!("{name}: {} is placed {n} times", mim.name)),
        }
    }
    Ok(out)
}

/// Bottom-plate nets in the order of their blocks from the axis
fn bottom_nets(blocks: &[(&MimPair, Mim, Mim)]) -> Vec<String> {
    let mut nets: Vec<String> = Vec::new();
    for (_, left, right) in blocks {
        for net in [&left.bottom, &right.bottom] {
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    nets
}

/// Draw one block of units on a shared bottom plate, filled row by row from the axis outward
fn draw_block(
    mim: &Mim,
    side: Side,
    order: usize,
    pair: &MimPair,
    offset: i64,
    y0: i64,
    shapes: &mut Vec<Shape>,
) -> Block {
    let (ux, uy) = (mim.width, mim.length);
    let enc = rule::CAPM_MET3_ENCLOSURE;
    let (pitch_x, pitch_y) = (ux + UNIT_GAP, uy + UNIT_GAP);
    let width = pair.columns as i64 * pitch_x - UNIT_GAP + 2 * enc;
    let height = pair.rows as i64 * pitch_y - UNIT_GAP + 2 * enc;
    let sign = match side {
        Side::Left => -1,
        Side::Right => 1,
    };
    let inner = sign * offset;
    let outer = sign * (offset + width);
    let sheet = Rect::new(inner, y0, outer, y0 + height);
    let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });
    add(Layer::Met3, sheet);

    // Place the units and their top-plate contacts
    let unit_x = |c: usize| {
        let from_axis = offset + enc + c as i64 * pitch_x;
        match side {
            Side::Left => -(from_axis + ux),
            Side::Right => from_axis,
        }
    };
    let mut column_top: BTreeMap<usize, i64> = BTreeMap::new();
    for i in 0..mim.units as usize {
        let (r, c) = (i / pair.columns, i % pair.columns);
        let (x, y) = (unit_x(c), y0 + enc + r as i64 * pitch_y);
        add(Layer::Capm, Rect::new(x, y, x + ux, y + uy));
        let cx = x + ux / 2;
        for i in 0..2 {
            for j in 0..4 {
                let vx = cx - STRAP_WIDTH / 2 + 100 + i * (rule::VIA3_SIZE + rule::VIA3_SPACE);
                let vy = y + uy / 2 - 700 + j * (rule::VIA3_SIZE + rule::VIA3_SPACE);
                add(
                    Layer::Via3,
                    Rect::new(vx, vy, vx + rule::VIA3_SIZE, vy + rule::VIA3_SIZE),
                );
            }
        }
        let top = column_top.entry(c).or_insert(y);
        *top = (*top).max(y);
    }

    // Strap each column on metal 4 and join the straps in a bar above the block
    let bar_y = sheet.y1 + BAR_GAP;
    let mut strap_x: Vec<i64> = Vec::new();
    for &c in column_top.keys() {
        let cx = unit_x(c) + ux / 2;
        let bottom = y0 + enc + uy / 2 - 800;
        add(
            Layer::Met4,
            Rect::new(cx - STRAP_WIDTH / 2, bottom, cx + STRAP_WIDTH / 2, bar_y + STRAP_WIDTH),
        );
        strap_x.push(cx);
    }
    let (lo, hi) = (
        *strap_x.iter().min().expect("a block has a unit"),
        *strap_x.iter().max().expect("a block has a unit"),
    );
    add(
        Layer::Met4,
        Rect::new(lo - STRAP_WIDTH / 2, bar_y, hi + STRAP_WIDTH / 2, bar_y + STRAP_WIDTH),
    );

    // Leave by the innermost column, the bottom plate below it and the top plate above it
    let innermost = unit_x(0) + ux / 2;
    Block {
        mim: mim.clone(),
        order,
        sheet,
        tab_x: innermost,
        riser_x: innermost,
    }
}

/// Check the grid, move the origin to the lower-left corner, and make the drawing
fn finish(name: &str, shapes: Vec<Shape>, pins: Vec<Pin>, labels: Vec<Pin>) -> Result<Drawing, String> {
    let extent = shapes
        .iter()
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .ok_or_else(|| format!("{name}: nothing drawn"))?;
    for shape in &shapes {
        let r = shape.rect;
        if [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % rule::GRID != 0) {
            return Err(format!(
                "{name}: {:?} at {:?} is off the {} nm grid",
                shape.layer,
                r,
                rule::GRID
            ));
        }
    }
    let (dx, dy) = (-extent.x0, -extent.y0);
    let moved = |list: Vec<Pin>| {
        list.into_iter()
            .map(|p| Pin {
                rect: p.rect.translate(dx, dy),
                ..p
            })
            .collect()
    };
    Ok(Drawing {
        name: name.to_string(),
        shapes: shapes
            .into_iter()
            .map(|s| Shape {
                layer: s.layer,
                rect: s.rect.translate(dx, dy),
            })
            .collect(),
        pins: moved(pins),
        labels: moved(labels),
        extent: extent.translate(dx, dy),
    })
}
