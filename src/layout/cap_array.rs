//! MX2 capacitor array tiler

use crate::design::Design;
use crate::layout::drawing::{Drawing, Pin, Shape};
use crate::layout::geom::Rect;
use crate::layout::kit::{rule, Layer};

pub const CELL_NAME: &str = "mx2_cap_array";

/// Capacitor group of one unit
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Group {
    C1P,
    C2P,
    C3P,
    C1N,
    C2N,
    C3N,
    Dummy,
}

impl Group {
    pub const ACTIVE: [Group; 6] = [Group::C1P, Group::C2P, Group::C3P, Group::C1N, Group::C2N, Group::C3N];

    pub fn name(self) -> &'static str {
        match self {
            Group::C1P => "C1P",
            Group::C2P => "C2P",
            Group::C3P => "C3P",
            Group::C1N => "C1N",
            Group::C2N => "C2N",
            Group::C3N => "C3N",
            Group::Dummy => "dummy",
        }
    }

    /// Net of the top plate (capm side)
    pub fn top_net(self) -> &'static str {
        match self {
            Group::C1P | Group::C2P | Group::C3P => "SUMP",
            Group::C1N | Group::C2N | Group::C3N => "SUMN",
            Group::Dummy => "VSS",
        }
    }

    /// Net of the bottom plate (metal 3 side)
    pub fn bottom_net(self) -> &'static str {
        match self {
            Group::C1P => "B1P",
            Group::C2P => "B2P",
            Group::C3P => "B3P",
            Group::C1N => "B1N",
            Group::C2N => "B2N",
            Group::C3N => "B3N",
            Group::Dummy => "VSS",
        }
    }

    pub fn from_nets(top: &str, bottom: &str) -> Option<Group> {
        [
            Group::C1P,
            Group::C2P,
            Group::C3P,
            Group::C1N,
            Group::C2N,
            Group::C3N,
            Group::Dummy,
        ]
        .into_iter()
        .find(|g| g.top_net() == top && g.bottom_net() == bottom)
    }

    /// Bottom-plate line slot under a core column; C3P and C3N never share a column
    fn line_slot(self) -> usize {
        match self {
            Group::C1P => 0,
            Group::C2P => 1,
            Group::C1N => 2,
            Group::C2N => 3,
            Group::C3P | Group::C3N => 4,
            Group::Dummy => usize::MAX,
        }
    }
}

/// Ports of the array in the order of its subcircuit
pub const PORTS: [&str; 9] = ["SUMP", "SUMN", "B1P", "B2P", "B3P", "B1N", "B2N", "B3N", "VSS"];

/// Groups placed on the full grid, dummy ring included; cells[row][column], row 0 at the bottom
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placement {
    pub columns: usize,
    pub rows: usize,
    pub cells: Vec<Vec<Group>>,
}

impl Placement {
    pub fn new(design: &Design) -> Result<Placement, String> {
        let caps = &design.capacitors;
        let width = design.cap_array.core_columns as usize;
        let height = design.cap_array.core_rows as usize;

        // Check the counts fit a point-symmetric core
        if !width.is_multiple_of(2) || !height.is_multiple_of(2) || width < 2 || height < 2 {
            return Err(format!(
                "cap_array: the core must have an even number of columns and rows, not {width} x {height}"
            ));
        }
        if caps.c3_units != 1 {
            return Err(format!(
                "capacitors: the tiler places C3 as one unit per side, not {}",
                caps.c3_units
            ));
        }
        for (name, units) in [("c1_units", caps.c1_units), ("c2_units", caps.c2_units)] {
            if units % 2 != 0 {
                return Err(format!(
                    "capacitors.{name} = {units} cannot be placed point-symmetric: it must be even"
                ));
            }
        }
        let active = 2 * (caps.c1_units + caps.c2_units + caps.c3_units) as usize;
        if active > width * height {
            return Err(format!(
                "cap_array: {active} active units do not fit a {width} x {height} core"
            ));
        }
        if !(width / 2 + height).is_multiple_of(2) {
            return Err(format!(
                "cap_array: a {width} x {height} core has no point-symmetric interleave of C1 and C2; half the columns plus the rows must be even"
            ));
        }

        let image = |c: usize, r: usize| (width - 1 - c, height - 1 - r);
        let parity = |c: usize, r: usize| (c + r) % 2;
        let label = |c: usize, r: usize| (c / 2 + r) % 2;
        let mut core = vec![vec![Group::Dummy; width]; height];
        let mut taken = vec![vec![false; width]; height];

        // Place C3P and C3N on diagonally opposite central cells
        let c3p = (width / 2 - 1, height / 2);
        let c3n = image(c3p.0, c3p.1);
        core[c3p.1][c3p.0] = Group::C3P;
        core[c3n.1][c3n.0] = Group::C3N;
        taken[c3p.1][c3p.0] = true;
        taken[c3n.1][c3n.0] = true;
        let p_class = parity(c3p.0, c3p.1);

        // Assign point pairs, nearest the centre first
        let distance = |c: usize, r: usize| {
            let dx = 2 * c as i64 + 1 - width as i64;
            let dy = 2 * r as i64 + 1 - height as i64;
            dx * dx + dy * dy
        };
        for (class, first, second) in [(p_class, Group::C1P, Group::C2P), (1 - p_class, Group::C1N, Group::C2N)] {
            let mut pairs: Vec<(usize, usize)> = Vec::new();
            for r in 0..height {
                for c in 0..width {
                    let (ci, ri) = image(c, r);
                    if parity(c, r) == class && !taken[r][c] && (r, c) < (ri, ci) {
                        pairs.push((c, r));
                    }
                }
            }
            pairs.sort_by_key(|&(c, r)| (distance(c, r), r, c));
            let mut need = [caps.c1_units as usize / 2, caps.c2_units as usize / 2];
            let groups = [first, second];
            let mut spare: Vec<(usize, usize)> = Vec::new();
            for &(c, r) in &pairs {
                let wanted = label(c, r);
                if need[wanted] > 0 {
                    need[wanted] -= 1;
                    let (ci, ri) = image(c, r);
                    core[r][c] = groups[wanted];
                    core[ri][ci] = groups[wanted];
                } else {
                    spare.push((c, r));
                }
            }
            // Fill a short label from the nearest spare pairs
            for wanted in 0..2 {
                while need[wanted] > 0 {
                    if spare.is_empty() {
                        return Err(format!("cap_array: no room for {} in the core", groups[wanted].name()));
                    }
                    let (c, r) = spare.remove(0);
                    let (ci, ri) = image(c, r);
                    core[r][c] = groups[wanted];
                    core[ri][ci] = groups[wanted];
                    need[wanted] -= 1;
                }
            }
        }

        // Add the one-unit dummy ring
        let columns = width + 2;
        let rows = height + 2;
        let mut cells = vec![vec![Group::Dummy; columns]; rows];
        for r in 0..height {
            for c in 0..width {
                cells[r + 1][c + 1] = core[r][c];
            }
        }
        Ok(Placement { columns, rows, cells })
    }

    pub fn count(&self, group: Group) -> usize {
        self.cells.iter().flatten().filter(|&&g| g == group).count()
    }

    fn is_dummy_or_outside(&self, column: i64, row: i64) -> bool {
        if column < 0 || row < 0 || column >= self.columns as i64 || row >= self.rows as i64 {
            return true;
        }
        self.cells[row as usize][column as usize] == Group::Dummy
    }
}

/// Pitch and offsets of the array, all derived from the unit and the kit's rules
struct Frame {
    unit_x: i64,
    unit_y: i64,
    pitch_x: i64,
    pitch_y: i64,
}

const TRUNK_WIDTH: i64 = 600;
const SPINE_WIDTH: i64 = 2000;
const BUS_WIDTH: i64 = 600;
const BUS_PITCH: i64 = 1200;
const LINE_WIDTH: i64 = 400;
const LINE_PITCH: i64 = 700;
const LINE_SLOTS: usize = 5;
const STRAP_WIDTH: i64 = 800;
const DUMMY_STUB: i64 = 600;

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1) / step * step
}

impl Frame {
    fn new(design: &Design) -> Frame {
        let (unit_x, unit_y) = design.unit_nm();

        // Size the gap for a via-2 tab and the unrelated-metal-3 clearance
        let tab = rule::CAPM_VIA2_CLEARANCE + rule::VIA2_SIZE + rule::VIA12_ENCLOSURE;
        let column_gap = tab + rule::CAPM_TO_OTHER_MET3;
        let row_gap = 2 * rule::CAPM_MET3_ENCLOSURE + 2 * rule::WIDE_METAL_SPACE + TRUNK_WIDTH;
        let gap = round_up(column_gap.max(row_gap), 100);
        Frame {
            unit_x,
            unit_y,
            pitch_x: unit_x + gap,
            pitch_y: unit_y + gap,
        }
    }

    fn gap(&self) -> i64 {
        self.pitch_x - self.unit_x
    }

    /// Lower-left corner of the top plate of a grid cell
    fn corner(&self, column: usize, row: usize) -> (i64, i64) {
        (column as i64 * self.pitch_x, row as i64 * self.pitch_y)
    }

    /// Centre line of the gap above a grid row
    fn gap_above(&self, row: usize) -> i64 {
        self.corner(0, row).1 + self.unit_y + self.gap() / 2
    }
}

/// Trunk net of the gap above grid row `row`; nets alternate so every core row sees both
fn trunk_net(row: usize) -> &'static str {
    if row.is_multiple_of(2) {
        "SUMN"
    } else {
        "SUMP"
    }
}

/// Pitch of one MIM unit with its clearances, as the array places it
pub fn unit_pitch_nm(design: &Design) -> (i64, i64) {
    let frame = Frame::new(design);
    (frame.pitch_x, frame.pitch_y)
}

fn line_x(left: i64, slot: usize) -> i64 {
    left + 400 + slot as i64 * LINE_PITCH
}

pub fn draw(design: &Design, placement: &Placement) -> Result<Drawing, String> {
    let frame = Frame::new(design);
    let (ux, uy) = (frame.unit_x, frame.unit_y);
    let enc = rule::CAPM_MET3_ENCLOSURE;
    let mut shapes: Vec<Shape> = Vec::new();
    let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });

    // Check the unit holds the lines, the strap and its vias
    let strap_x0 = ux - 400 - STRAP_WIDTH;
    let last_line = line_x(0, LINE_SLOTS - 1) + LINE_WIDTH / 2;
    if last_line + rule::WIDE_METAL_SPACE > strap_x0 || uy < 2000 {
        return Err(format!(
            "capacitors: a unit of {} x {} nm is too small for its lines and strap",
            ux, uy
        ));
    }
    for column in 1..placement.columns - 1 {
        let has = |g: Group| (1..placement.rows - 1).any(|row| placement.cells[row][column] == g);
        if has(Group::C3P) && has(Group::C3N) {
            return Err(format!("cap_array: C3P and C3N share core column {column}"));
        }
    }

    let mut line_top: std::collections::BTreeMap<(usize, Group), i64> = Default::default();
    let mut trunk_span: std::collections::BTreeMap<usize, (i64, i64)> = Default::default();

    for row in 0..placement.rows {
        for column in 0..placement.columns {
            let group = placement.cells[row][column];
            let (x, y) = frame.corner(column, row);
            let ym = y + uy / 2;

            // Draw the plates
            add(Layer::Capm, Rect::new(x, y, x + ux, y + uy));
            add(Layer::Met3, Rect::new(x - enc, y - enc, x + ux + enc, y + uy + enc));

            if group == Group::Dummy {
                draw_dummy(&frame, placement, column, row, &mut add)?;
                continue;
            }

            // Tab the bottom plate down to metal 2 beside the unit
            let via2_x0 = x + ux + rule::CAPM_VIA2_CLEARANCE;
            let via2 = Rect::new(
                via2_x0,
                ym - rule::VIA2_SIZE / 2,
                via2_x0 + rule::VIA2_SIZE,
                ym + rule::VIA2_SIZE / 2,
            );
            let tab_x1 = via2.x1 + rule::VIA12_ENCLOSURE;
            add(
                Layer::Met3,
                Rect::new(
                    x + ux,
                    via2.y0 - rule::VIA12_ENCLOSURE,
                    tab_x1,
                    via2.y1 + rule::VIA12_ENCLOSURE,
                ),
            );
            add(Layer::Via2, via2);

            // Run a metal-2 stub under the plate to the group's line
            let lx = line_x(x, group.line_slot());
            add(Layer::Met2, Rect::new(lx - LINE_WIDTH / 2, ym - 200, tab_x1, ym + 200));
            add(Layer::Via1, Rect::centred(lx, ym, rule::VIA1_SIZE, rule::VIA1_SIZE));
            let top = line_top.entry((column, group)).or_insert(ym);
            *top = (*top).max(ym);

            // Contact the top plate with a via-3 block under the strap
            let sx0 = x + strap_x0;
            for i in 0..2 {
                for j in 0..4 {
                    let vx = sx0 + rule::MET4_VIA3_ENCLOSURE + i * (rule::VIA3_SIZE + rule::VIA3_SPACE);
                    let vy = ym - 700 + j * (rule::VIA3_SIZE + rule::VIA3_SPACE);
                    add(
                        Layer::Via3,
                        Rect::new(vx, vy, vx + rule::VIA3_SIZE, vy + rule::VIA3_SIZE),
                    );
                }
            }

            // Strap the top plate to the trunk of its net, above or below
            let net = group.top_net();
            let trunk_row = if trunk_net(row) == net { row } else { row - 1 };
            let trunk_y = frame.gap_above(trunk_row);
            let (s0, s1) = if trunk_row == row {
                (ym - 800, trunk_y)
            } else {
                (trunk_y, ym + 800)
            };
            add(Layer::Met4, Rect::new(sx0, s0, sx0 + STRAP_WIDTH, s1));
            let span = trunk_span.entry(trunk_row).or_insert((sx0, sx0 + STRAP_WIDTH));
            span.0 = span.0.min(sx0);
            span.1 = span.1.max(sx0 + STRAP_WIDTH);
        }
    }

    // Join dummy bottom plates into one sheet
    for row in 0..placement.rows {
        for column in 0..placement.columns {
            if placement.cells[row][column] != Group::Dummy {
                continue;
            }
            let (x, y) = frame.corner(column, row);
            let right = column + 1 < placement.columns && placement.cells[row][column + 1] == Group::Dummy;
            let up = row + 1 < placement.rows && placement.cells[row + 1][column] == Group::Dummy;
            if right {
                add(Layer::Met3, Rect::new(x + ux, y - enc, x + frame.pitch_x, y + uy + enc));
            }
            if up {
                add(Layer::Met3, Rect::new(x - enc, y + uy, x + ux + enc, y + frame.pitch_y));
            }
            let corner = right && up && placement.cells[row + 1][column + 1] == Group::Dummy;
            if corner {
                add(
                    Layer::Met3,
                    Rect::new(x + ux, y + uy, x + frame.pitch_x, y + frame.pitch_y),
                );
            }
        }
    }

    // Place the summing-node spines outside the ring
    let (left_x, bottom_y) = frame.corner(0, 0);
    let (right_x, top_y) = frame.corner(placement.columns - 1, placement.rows - 1);
    let outer = DUMMY_STUB + 900;
    let sump_spine_x = (left_x - outer - SPINE_WIDTH, left_x - outer);
    let sumn_spine_x = (right_x + ux + outer, right_x + ux + outer + SPINE_WIDTH);
    let pin_top = top_y + uy + 1500;
    let mut spine_bottom = [i64::MAX, i64::MAX];

    // Run each trunk from its spine to the farthest strap
    for (&row, &(x0, x1)) in &trunk_span {
        let y = frame.gap_above(row);
        let (from, to, side) = if trunk_net(row) == "SUMP" {
            (sump_spine_x.0, x1, 0)
        } else {
            (x0, sumn_spine_x.1, 1)
        };
        add(
            Layer::Met4,
            Rect::new(from, y - TRUNK_WIDTH / 2, to, y + TRUNK_WIDTH / 2),
        );
        spine_bottom[side] = spine_bottom[side].min(y - TRUNK_WIDTH / 2);
    }
    if spine_bottom.contains(&i64::MAX) {
        return Err("cap_array: a summing node has no unit".into());
    }
    let sump_spine = Rect::new(sump_spine_x.0, spine_bottom[0], sump_spine_x.1, pin_top);
    let sumn_spine = Rect::new(sumn_spine_x.0, spine_bottom[1], sumn_spine_x.1, pin_top);
    add(Layer::Met4, sump_spine);
    add(Layer::Met4, sumn_spine);

    // Bring the bottom-plate lines down to their buses
    let bus_top = bottom_y - enc - 1000;
    let bus_order = [Group::C1P, Group::C2P, Group::C3P, Group::C1N, Group::C2N, Group::C3N];
    let bus_y = |group: Group| {
        let k = bus_order.iter().position(|&g| g == group).unwrap_or(0) as i64;
        bus_top - BUS_WIDTH / 2 - k * BUS_PITCH
    };
    let mut bus_reach: std::collections::BTreeMap<Group, i64> = Default::default();
    for (&(column, group), &top) in &line_top {
        let (x, _) = frame.corner(column, 0);
        let lx = line_x(x, group.line_slot());
        let by = bus_y(group);
        add(
            Layer::Met1,
            Rect::new(lx - LINE_WIDTH / 2, by - 200, lx + LINE_WIDTH / 2, top + 200),
        );
        add(Layer::Via1, Rect::centred(lx, by, rule::VIA1_SIZE, rule::VIA1_SIZE));
        let reach = bus_reach.entry(group).or_insert(lx);
        *reach = (*reach).max(lx);
    }
    let mut pins = Vec::new();
    for group in bus_order {
        let Some(&reach) = bus_reach.get(&group) else {
            return Err(format!("cap_array: {} has no unit", group.name()));
        };
        let by = bus_y(group);
        let bus = Rect::new(sump_spine_x.0, by - BUS_WIDTH / 2, reach + 300, by + BUS_WIDTH / 2);
        add(Layer::Met2, bus);
        pins.push(Pin {
            name: group.bottom_net().into(),
            layer: Layer::Met2,
            rect: Rect::new(bus.x0, bus.y0, bus.x0 + 2000, bus.y1),
        });
    }

    // Label the summing nodes at the spine tops and VSS on the sheet
    pins.push(Pin {
        name: "SUMP".into(),
        layer: Layer::Met4,
        rect: Rect::new(sump_spine.x0, pin_top - 2000, sump_spine.x1, pin_top),
    });
    pins.push(Pin {
        name: "SUMN".into(),
        layer: Layer::Met4,
        rect: Rect::new(sumn_spine.x0, pin_top - 2000, sumn_spine.x1, pin_top),
    });
    let (x, y) = frame.corner(0, 0);
    pins.push(Pin {
        name: "VSS".into(),
        layer: Layer::Met3,
        rect: Rect::new(x - enc, y - enc, x + ux + enc, y + 600),
    });

    // Move the origin to the lower-left corner of the extent
    let extent = shapes
        .iter()
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .ok_or("cap_array: nothing drawn")?;
    let (dx, dy) = (-extent.x0, -extent.y0);
    for shape in &mut shapes {
        shape.rect = shape.rect.translate(dx, dy);
    }
    for pin in &mut pins {
        pin.rect = pin.rect.translate(dx, dy);
    }
    let extent = extent.translate(dx, dy);
    for shape in &shapes {
        for v in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
            if v % rule::GRID != 0 {
                return Err(format!(
                    "cap_array: {:?} at {:?} is off the {} nm grid",
                    shape.layer,
                    shape.rect,
                    rule::GRID
                ));
            }
        }
    }
    Ok(Drawing {
        name: CELL_NAME.into(),
        shapes,
        pins,
        labels: Vec::new(),
        extent,
    })
}

/// Tie a dummy's top plate to its bottom plate beside it, toward a dummy or the outside
fn draw_dummy(
    frame: &Frame,
    placement: &Placement,
    column: usize,
    row: usize,
    add: &mut impl FnMut(Layer, Rect),
) -> Result<(), String> {
    let (ux, uy) = (frame.unit_x, frame.unit_y);
    let (x, y) = frame.corner(column, row);
    let ym = y + uy / 2;
    let (c, r) = (column as i64, row as i64);

    // Prefer the column gaps, which carry no trunk
    let toward_right = if placement.is_dummy_or_outside(c - 1, r) {
        false
    } else if placement.is_dummy_or_outside(c + 1, r) {
        true
    } else {
        return Err(format!(
            "cap_array: the dummy at column {column} row {row} has no dummy or outer side to tie its top plate"
        ));
    };
    let sign = if toward_right { 1 } else { -1 };
    let edge = if toward_right { x + ux } else { x };

    let inner = rule::CAPM_VIA3_CLEARANCE + 100;
    let via = |offset: i64| {
        let a = edge + sign * offset;
        let b = edge + sign * (offset + rule::VIA3_SIZE);
        Rect::new(a, ym - rule::VIA3_SIZE / 2, b, ym + rule::VIA3_SIZE / 2)
    };
    add(Layer::Via3, via(-(inner + rule::VIA3_SIZE)));
    add(Layer::Via3, via(inner));
    add(
        Layer::Met3,
        Rect::new(edge, ym - 300, edge + sign * DUMMY_STUB, ym + 300),
    );
    let reach = inner + rule::VIA3_SIZE + rule::MET4_VIA3_ENCLOSURE;
    add(
        Layer::Met4,
        Rect::new(edge - sign * reach, ym - 300, edge + sign * reach, ym + 300),
    );
    Ok(())
}
