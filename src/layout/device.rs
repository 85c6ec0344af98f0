//! Transistor rows, tap rings and thick-oxide groups

use crate::layout::drawing::{Drawing, Pin, Shape};
use crate::layout::geom::Rect;
use crate::layout::kit::{rule, Layer};
use std::collections::BTreeMap;

/// Channel type of a transistor
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::N => "sky130_fd_pr__nfet_g5v0d10v5",
            Polarity::P => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }
}

/// One transistor of a netlist: `fingers` parallel fingers of `width` by `length` in nm
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Mos {
    pub name: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
}

/// Length in um as whole nanometres on the drawing grid
fn grid_nm(text: &str, what: &str, line: &str) -> Result<i64, String> {
    let um: f64 = text
        .parse()
        .map_err(|_| format!("{what} = {text} is not a number in `{line}`"))?;
    let nm = (um * 1000.0).round();
    if !um.is_finite() || (um * 1000.0 - nm).abs() > 1e-6 {
        return Err(format!("{what} = {text} um is not a whole number of nm in `{line}`"));
    }
    let nm = nm as i64;
    if nm % rule::GRID != 0 {
        return Err(format!(
            "{what} = {text} um is off the {} nm grid in `{line}`",
            rule::GRID
        ));
    }
    Ok(nm)
}

/// Refuse a size in nm below its rule's least value
fn at_least(device: &str, what: &str, value: i64, least: i64, rule_text: &str) -> Result<(), String> {
    if value < least {
        return Err(format!(
            "{device}: {what} = {} um is below {rule_text}, {} um",
            value as f64 / 1000.0,
            least as f64 / 1000.0
        ));
    }
    Ok(())
}

impl Mos {
    /// Read one instance line such as `XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10.075 nf=1 mult=14 m=14`
    pub fn parse(line: &str) -> Result<Mos, String> {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 || !words[0].starts_with(['X', 'x']) {
            return Err(format!("`{line}` is not a transistor instance"));
        }
        let polarity = match words[5] {
            "sky130_fd_pr__nfet_g5v0d10v5" => Polarity::N,
            "sky130_fd_pr__pfet_g5v0d10v5" => Polarity::P,
            other => return Err(format!("{}: the device generator draws no {other}", words[0])),
        };

        // Read the parameters, each once
        let mut params: BTreeMap<String, &str> = BTreeMap::new();
        for word in &words[6..] {
            let (key, value) = word
                .split_once('=')
                .ok_or_else(|| format!("{}: `{word}` is not a parameter", words[0]))?;
            if params.insert(key.to_ascii_lowercase(), value).is_some() {
                return Err(format!("{}: {key} is given twice", words[0]));
            }
        }
        let get = |key: &str| {
            params
                .get(key)
                .copied()
                .ok_or_else(|| format!("{}: no {key} in `{line}`", words[0]))
        };
        let width = grid_nm(get("w")?, "W", line)?;
        let length = grid_nm(get("l")?, "L", line)?;
        let count = |key: &str| -> Result<u32, String> {
            get(key)?
                .parse()
                .map_err(|_| format!("{}: {key} = {} is not a whole count", words[0], params[key]))
        };
        let fingers = count("m")?;
        if params.contains_key("mult") && count("mult")? != fingers {
            return Err(format!("{}: mult and m differ in `{line}`", words[0]));
        }
        if params.contains_key("nf") && count("nf")? != 1 {
            return Err(format!(
                "{}: nf must be 1, because each of the m instances is drawn as one finger",
                words[0]
            ));
        }

        // Refuse what cannot be drawn
        if fingers == 0 {
            return Err(format!("{}: m = 0 leaves no finger to draw", words[0]));
        }
        at_least(
            words[0],
            "W",
            width,
            rule::GATE_MIN_WIDTH,
            "the least transistor width (difftap.2)",
        )?;
        at_least(
            words[0],
            "L",
            length,
            rule::HV_GATE_MIN_LENGTH,
            "the least thick-oxide gate (hvpoly.13)",
        )?;
        Ok(Mos {
            name: words[0].to_string(),
            polarity,
            drain: words[1].to_string(),
            gate: words[2].to_string(),
            source: words[3].to_string(),
            body: words[4].to_string(),
            width,
            length,
            fingers,
        })
    }
}

/// Ports and transistors of one subcircuit of a netlist, continuation lines joined
pub fn parse_subckt(text: &str, cell: &str) -> Result<(Vec<String>, Vec<Mos>), String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines
                .last_mut()
                .ok_or_else(|| format!("{cell}: a continuation line opens the netlist"))?;
            last.push(' ');
            last.push_str(rest.trim());
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push(line.to_string());
        }
    }
    let start = lines
        .iter()
        .position(|l| {
            let mut words = l.split_whitespace();
            words.next().map(|w| w.eq_ignore_ascii_case(".subckt")) == Some(true) && words.next() == Some(cell)
        })
        .ok_or_else(|| format!("the netlist holds no subcircuit {cell}"))?;
    let ports: Vec<String> = lines[start].split_whitespace().skip(2).map(String::from).collect();
    let mut devices = Vec::new();
    for line in &lines[start + 1..] {
        if line.to_ascii_lowercase().starts_with(".ends") {
            return Ok((ports, devices));
        }
        devices.push(Mos::parse(line).map_err(|e| format!("{cell}: {e}"))?);
    }
    Err(format!("{cell}: the subcircuit has no .ends"))
}

/// One gate finger of a row, with the device that owns it or none for a dummy
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Finger {
    pub gate: String,
    pub device: Option<String>,
}

/// Fingers and source-drain strips of one row, strips[i] and strips[i + 1] on either side of fingers[i]
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RowNets {
    pub strips: Vec<String>,
    pub fingers: Vec<Finger>,
}

/// Devices of one row: placed one after the other, or two of a matched pair interleaved ABBA
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RowPlan {
    Chain(Vec<String>),
    Pair(String, String),
}

fn find<'a>(devices: &'a [Mos], name: &str) -> Result<&'a Mos, String> {
    devices
        .iter()
        .find(|d| d.name == name)
        .ok_or_else(|| format!("the row names {name}, which the netlist does not hold"))
}

/// Strip and finger nets of a row, with a dummy finger at each end tied to the strip beside it
pub fn row_nets(plan: &RowPlan, devices: &[Mos]) -> Result<RowNets, String> {
    let mut strips: Vec<String> = Vec::new();
    let mut fingers: Vec<Finger> = Vec::new();
    let finger = |mos: &Mos| Finger {
        gate: mos.gate.clone(),
        device: Some(mos.name.clone()),
    };
    match plan {
        RowPlan::Chain(names) => {
            if names.is_empty() {
                return Err("a row holds no device".into());
            }
            for name in names {
                let mos = find(devices, name)?;

                // Share the diffusion with the strip before, from whichever side matches
                let (first, second) = match strips.last() {
                    None => (&mos.source, &mos.drain),
                    Some(last) if *last == mos.source => (&mos.source, &mos.drain),
                    Some(last) if *last == mos.drain => (&mos.drain, &mos.source),
                    Some(last) => {
                        return Err(format!(
                            "{name} shares no net with the strip before it ({last}), so it cannot continue the row"
                        ))
                    }
                };
                if strips.is_empty() {
                    strips.push(first.clone());
                }
                for k in 0..mos.fingers {
                    fingers.push(finger(mos));
                    strips.push(if k % 2 == 0 { second.clone() } else { first.clone() });
                }
            }
        }
        RowPlan::Pair(a, b) => {
            let (a, b) = (find(devices, a)?, find(devices, b)?);
            let same = a.polarity == b.polarity
                && a.width == b.width
                && a.length == b.length
                && a.fingers == b.fingers
                && a.source == b.source
                && a.body == b.body;
            if !same {
                return Err(format!(
                    "{} and {} differ in type, size, finger count, source or body, so they are no matched pair",
                    a.name, b.name
                ));
            }
            if a.drain == b.drain || a.drain == a.source || b.drain == b.source {
                return Err(format!(
                    "{} and {} need drains apart from each other and from their source",
                    a.name, b.name
                ));
            }
            if a.fingers % 2 != 0 {
                return Err(format!(
                    "{} and {} have {} fingers a side; ABBA has a common centroid only for an even count",
                    a.name, b.name, a.fingers
                ));
            }

            // Repeat A B B A, so the strips run DA S DB S DA and so on
            for _ in 0..a.fingers / 2 {
                strips.extend([a.drain.clone(), a.source.clone(), b.drain.clone(), a.source.clone()]);
                fingers.extend([finger(a), finger(b), finger(b), finger(a)]);
            }
            strips.push(a.drain.clone());
        }
    }

    // End the row in a dummy finger on each side
    let (left, right) = (strips[0].clone(), strips[strips.len() - 1].clone());
    strips.insert(0, left.clone());
    fingers.insert(
        0,
        Finger {
            gate: left,
            device: None,
        },
    );
    strips.push(right.clone());
    fingers.push(Finger {
        gate: right,
        device: None,
    });
    Ok(RowNets { strips, fingers })
}

/// Devices of one row, their common size and polarity
fn row_size(plan: &RowPlan, devices: &[Mos]) -> Result<(Polarity, i64, i64), String> {
    let names: Vec<&String> = match plan {
        RowPlan::Chain(names) => names.iter().collect(),
        RowPlan::Pair(a, b) => vec![a, b],
    };
    let first = find(devices, names.first().ok_or("a row holds no device")?)?;
    for name in &names {
        let mos = find(devices, name)?;
        if (mos.polarity, mos.width, mos.length) != (first.polarity, first.width, first.length) {
            return Err(format!(
                "{} and {} differ in type or size, so they cannot share a row",
                first.name, mos.name
            ));
        }
    }
    Ok((first.polarity, first.width, first.length))
}

/// Ringed group of rows of one polarity, whose tap ring and well carry `body`
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct GroupPlan {
    pub body: String,
    pub rows: Vec<RowPlan>,
}

/// Drawn group: shapes, the nets' pins, and its thick-oxide extent
#[derive(Debug, Clone)]
pub struct Group {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub extent: Rect,
    pub has_well: bool,
}

/// Width of a contacted metal 1 strip that takes a via 1
const STUB_WIDTH: i64 = rule::VIA1_SIZE + 2 * rule::VIA1_ENCLOSURE;
/// Margin over a spacing rule where the generator sets the spacing itself
const MARGIN: i64 = 20;
/// Pitch of the horizontal metal 2 tracks above a row
const TRACK_PITCH: i64 = STUB_WIDTH + rule::MET2_SPACE + MARGIN;
/// Gate contact to the first track, which leaves room for the stubs' vias above the pads
const PAD_TO_TRACK: i64 = 300;
/// Top of a row's highest track to the next row's diffusion, clear of that row's gate endcaps
const ROW_GAP: i64 = 600;
/// Wiring of the rows to the inner edge of the tap ring, above every li1 and metal 1 spacing
const WIRING_TO_RING: i64 = 300;
/// Least length of an li1 strip of the least width that meets the least li1 area (li.6)
const LI_LEAST_LENGTH: i64 = (rule::LI_MIN_AREA / rule::LI_WIDTH / rule::GRID + 1) * rule::GRID;
/// Width of the tap ring, which holds a contact with its enclosure across it
const RING_WIDTH: i64 = rule::LICON_SIZE + 2 * rule::TAP_LICON_ENCLOSURE;
/// Diffusion to the inner edge of the tap ring, which also keeps the rows' implant off the ring's
const RING_CLEARANCE: i64 = 550;

/// Vertical plan of a row above its diffusion at y = 0
struct RowFrame {
    length: i64,
    strip: i64,
    pad_licon: i64,
    first_track: i64,
}

impl RowFrame {
    fn new(width: i64, length: i64) -> RowFrame {
        // Keep a strip's contact off the gate and its metal stub off the gate pad's
        let contact = rule::LICON_SIZE + 2 * rule::LICON_GATE_SPACE;
        let stubs = 2 * (STUB_WIDTH + rule::MET1_SPACE) - length;
        let strip = round_up(contact.max(stubs).max(rule::SOURCE_DRAIN_MIN), 10);

        // Place the gate contacts clear of the diffusion and the gates
        let pad_licon = width
            + rule::POLY_LICON_DIFF_SPACE
                .max(rule::NPC_GATE_SPACE + rule::NPC_LICON_ENCLOSURE)
                .max(rule::POLY_DIFF_SPACE + rule::POLY_LICON_ENCLOSURE_END);
        let first_track = pad_licon + rule::LICON_SIZE + PAD_TO_TRACK;
        RowFrame {
            length,
            strip,
            pad_licon,
            first_track,
        }
    }

    fn gate_x(&self, i: usize) -> i64 {
        self.strip + i as i64 * (self.length + self.strip)
    }

    fn strip_x(&self, i: usize) -> i64 {
        i as i64 * (self.length + self.strip)
    }

    fn track_y(&self, k: usize) -> i64 {
        self.first_track + k as i64 * TRACK_PITCH
    }
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

fn round_down(value: i64, step: i64) -> i64 {
    value.div_euclid(step) * step
}

/// Positions of `count` squares of `size` at `pitch` from `start`, as many as fit below `end`
fn column(start: i64, end: i64, size: i64, pitch: i64) -> Vec<i64> {
    let mut out = Vec::new();
    let mut at = start;
    while at + size <= end {
        out.push(at);
        at += pitch;
    }
    out
}

/// Shapes of a row with its diffusion from y = 0, and the x and track of every metal 1 stub's via
struct DrawnRow {
    shapes: Vec<Shape>,
    tracks: Vec<String>,
    /// net, x of the stub's centre
    stubs: Vec<(String, i64)>,
    frame: RowFrame,
}

fn draw_row(nets: &RowNets, polarity: Polarity, width: i64, length: i64) -> Result<DrawnRow, String> {
    let frame = RowFrame::new(width, length);
    let mut shapes = Vec::new();
    let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });
    let count = nets.fingers.len();
    let row_length = frame.strip_x(count) + frame.strip;

    // Draw the diffusion strip and its implant
    let diffusion = Rect::new(0, 0, row_length, width);
    add(Layer::Diff, diffusion);
    let implant = match polarity {
        Polarity::N => Layer::Nsdm,
        Polarity::P => Layer::Psdm,
    };
    add(implant, grow(&diffusion, rule::IMPLANT_ENCLOSURE));

    // Give each net a track in the order it first appears
    let mut tracks: Vec<String> = Vec::new();
    let mut track_of = |net: &str| -> usize {
        match tracks.iter().position(|t| t == net) {
            Some(k) => k,
            None => {
                tracks.push(net.to_string());
                tracks.len() - 1
            }
        }
    };
    let mut stubs: Vec<(String, i64, usize, i64)> = Vec::new();

    // Contact each source-drain strip down its whole width
    let usable = width - 2 * rule::DIFF_LICON_ENCLOSURE;
    if usable < rule::LICON_SIZE {
        return Err(format!("a finger {width} nm wide holds no contact"));
    }
    let contacts = (usable - rule::LICON_SIZE) / (rule::LICON_SIZE + rule::LICON_SPACE) + 1;
    let span = contacts * (rule::LICON_SIZE + rule::LICON_SPACE) - rule::LICON_SPACE;
    let first = round_down((width - span) / 2, rule::GRID);
    for (i, net) in nets.strips.iter().enumerate() {
        let x = frame.strip_x(i);
        let cx = x + frame.strip / 2;
        let licon_x = x + round_down((frame.strip - rule::LICON_SIZE) / 2, rule::GRID);
        for y in column(
            first,
            first + span,
            rule::LICON_SIZE,
            rule::LICON_SIZE + rule::LICON_SPACE,
        ) {
            add(
                Layer::Licon,
                Rect::new(licon_x, y, licon_x + rule::LICON_SIZE, y + rule::LICON_SIZE),
            );
        }

        // Cover the contacts with li1, at least its least area, and strap it with mcons to metal 1
        let li_bottom = first - rule::LI_LICON_ENCLOSURE_END;
        let li_top = (first + span + rule::LI_LICON_ENCLOSURE_END).max(li_bottom + LI_LEAST_LENGTH);
        add(
            Layer::Li1,
            Rect::new(licon_x, li_bottom, licon_x + rule::LI_WIDTH, li_top),
        );
        let mcons = column(li_bottom, li_top, rule::MCON_SIZE, rule::MCON_SIZE + rule::MCON_SPACE);
        for &y in &mcons {
            add(
                Layer::Mcon,
                Rect::new(licon_x, y, licon_x + rule::MCON_SIZE, y + rule::MCON_SIZE),
            );
        }
        let bottom = mcons[0] - rule::MET1_MCON_ENCLOSURE_END;
        stubs.push((net.clone(), cx, track_of(net), bottom));
    }

    // Draw each finger with its contacted pad above the diffusion
    let pad = frame.pad_licon;
    for (i, finger) in nets.fingers.iter().enumerate() {
        let x = frame.gate_x(i);
        let cx = x + length / 2;
        add(
            Layer::Poly,
            Rect::new(
                x,
                -rule::POLY_ENDCAP,
                x + length,
                pad + rule::LICON_SIZE + rule::POLY_LICON_ENCLOSURE_END,
            ),
        );
        let licon_x = x + round_down((length - rule::LICON_SIZE) / 2, rule::GRID);
        let square = Rect::new(licon_x, pad, licon_x + rule::LICON_SIZE, pad + rule::LICON_SIZE);
        add(Layer::Licon, square);
        add(Layer::Mcon, square);
        let li_bottom = pad - rule::LI_LICON_ENCLOSURE_END;
        let li_top = (pad + rule::LICON_SIZE + rule::LI_LICON_ENCLOSURE_END).max(li_bottom + LI_LEAST_LENGTH);
        add(
            Layer::Li1,
            Rect::new(licon_x, li_bottom, licon_x + rule::LI_WIDTH, li_top),
        );
        stubs.push((
            finger.gate.clone(),
            cx,
            track_of(&finger.gate),
            pad - rule::MET1_MCON_ENCLOSURE_END,
        ));

        // Join a finger to the next by a poly bar when both belong to one device
        if let Some(next) = nets.fingers.get(i + 1) {
            if finger.device.is_some() && finger.device == next.device {
                add(
                    Layer::Poly,
                    Rect::new(
                        x,
                        pad - rule::POLY_LICON_ENCLOSURE_END,
                        frame.gate_x(i + 1) + length,
                        pad + rule::LICON_SIZE + rule::POLY_LICON_ENCLOSURE_END,
                    ),
                );
            }
        }
    }

    // Cover the gate contacts with one npc strip
    let first_pad = frame.gate_x(0) + round_down((length - rule::LICON_SIZE) / 2, rule::GRID);
    let last_pad = frame.gate_x(count - 1) + round_down((length - rule::LICON_SIZE) / 2, rule::GRID);
    add(
        Layer::Npc,
        Rect::new(
            first_pad - rule::NPC_LICON_ENCLOSURE,
            pad - rule::NPC_LICON_ENCLOSURE,
            last_pad + rule::LICON_SIZE + rule::NPC_LICON_ENCLOSURE,
            pad + rule::LICON_SIZE + rule::NPC_LICON_ENCLOSURE,
        ),
    );

    // Run every stub up to its net's track and drop a via there
    let half = STUB_WIDTH / 2;
    let via_half = rule::VIA1_SIZE / 2;
    for (_, cx, track, bottom) in &stubs {
        let y = frame.track_y(*track);
        add(
            Layer::Met1,
            Rect::new(cx - half, *bottom, cx + half, y + via_half + rule::VIA1_ENCLOSURE_END),
        );
        add(
            Layer::Via1,
            Rect::new(cx - via_half, y - via_half, cx + via_half, y + via_half),
        );
    }

    // Draw each track from its first via to its last
    for (k, net) in tracks.iter().enumerate() {
        let xs: Vec<i64> = stubs.iter().filter(|s| &s.0 == net).map(|s| s.1).collect();
        let (x0, x1) = (xs.iter().min().copied(), xs.iter().max().copied());
        let (Some(x0), Some(x1)) = (x0, x1) else {
            return Err(format!("net {net} has a track but no stub"));
        };
        let y = frame.track_y(k);
        let reach = via_half + rule::VIA1_ENCLOSURE_END;
        add(Layer::Met2, Rect::new(x0 - reach, y - half, x1 + reach, y + half));
    }
    Ok(DrawnRow {
        shapes,
        tracks,
        stubs: stubs.into_iter().map(|(net, x, _, _)| (net, x)).collect(),
        frame,
    })
}

fn grow(rect: &Rect, by: i64) -> Rect {
    Rect::new(rect.x0 - by, rect.y0 - by, rect.x1 + by, rect.y1 + by)
}

/// Four sides of the frame between an inner and an outer box
fn frame_sides(inner: &Rect, outer: &Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

fn bounds(shapes: &[Shape], pick: impl Fn(Layer) -> bool) -> Option<Rect> {
    shapes
        .iter()
        .filter(|s| pick(s.layer))
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
}

/// Draw a group's rows bottom to top in a closed tap ring, with its well and one thick-oxide shape
pub fn draw_group(plan: &GroupPlan, devices: &[Mos]) -> Result<Group, String> {
    if plan.rows.is_empty() {
        return Err(format!("the group of {} holds no row", plan.body));
    }
    let mut shapes: Vec<Shape> = Vec::new();
    let mut rows: Vec<(DrawnRow, i64)> = Vec::new();
    let mut polarity = None;
    let mut y = 0;
    for row in &plan.rows {
        let (kind, width, length) = row_size(row, devices)?;
        if polarity.is_some_and(|p| p != kind) {
            return Err(format!("the group of {} mixes nfet and pfet rows", plan.body));
        }
        polarity = Some(kind);
        let nets = row_nets(row, devices)?;
        for name in nets.fingers.iter().filter_map(|f| f.device.as_ref()) {
            let mos = find(devices, name)?;
            if mos.body != plan.body {
                return Err(format!(
                    "{name} has its body on {}, but its group's ring is tied to {}",
                    mos.body, plan.body
                ));
            }
        }
        let drawn = draw_row(&nets, kind, width, length)?;
        let top = drawn.frame.track_y(drawn.tracks.len().saturating_sub(1)) + STUB_WIDTH / 2;
        shapes.extend(drawn.shapes.iter().map(|s| Shape {
            layer: s.layer,
            rect: s.rect.translate(0, y),
        }));
        let next = y + top + ROW_GAP;
        rows.push((drawn, y));
        y = next;
    }
    let polarity = polarity.ok_or("a group without rows")?;
    if polarity == Polarity::N && plan.body != "VSS" {
        return Err(format!(
            "an nfet group sits in the substrate, so its ring is VSS, not {}",
            plan.body
        ));
    }

    // Keep the ring clear of the diffusion and of the rows' wiring
    let diffusion = bounds(&shapes, |l| l == Layer::Diff).ok_or("a group without diffusion")?;
    let wiring = bounds(&shapes, |l| {
        matches!(l, Layer::Poly | Layer::Li1 | Layer::Met1 | Layer::Npc)
    })
    .ok_or("a group without wiring")?;
    let clearance = RING_CLEARANCE
        .max(rule::NDIFF_PTAP_SPACE)
        .max(rule::GATE_TAP_SPACE + 2 * rule::IMPLANT_ENCLOSURE);
    let inner = grow(&diffusion, clearance).union(&grow(&wiring, WIRING_TO_RING));
    let inner = Rect::new(
        round_down(inner.x0, rule::GRID),
        round_down(inner.y0, rule::GRID),
        round_up(inner.x1, rule::GRID),
        round_up(inner.y1, rule::GRID),
    );
    let outer = grow(&inner, RING_WIDTH);

    // Draw the tap ring with li1 and metal 1 over it, and its implant
    let sides = frame_sides(&inner, &outer);
    let (ring_implant, row_implant) = match polarity {
        Polarity::N => (Layer::Psdm, Layer::Nsdm),
        Polarity::P => (Layer::Nsdm, Layer::Psdm),
    };
    debug_assert_ne!(ring_implant, row_implant);
    for side in sides {
        for layer in [Layer::Tap, Layer::Li1, Layer::Met1] {
            shapes.push(Shape { layer, rect: side });
        }
    }
    for side in frame_sides(
        &grow(&inner, -rule::IMPLANT_ENCLOSURE),
        &grow(&outer, rule::IMPLANT_ENCLOSURE),
    ) {
        shapes.push(Shape {
            layer: ring_implant,
            rect: side,
        });
    }

    // Contact the ring on every side, clear of the corners' contacts, and strap it with mcons
    let edge = rule::TAP_LICON_ENCLOSURE;
    for (layer, size, space) in [
        (Layer::Licon, rule::LICON_SIZE, rule::LICON_SPACE),
        (Layer::Mcon, rule::MCON_SIZE, rule::MCON_SPACE),
    ] {
        let square = |x: i64, y: i64| Shape {
            layer,
            rect: Rect::new(x, y, x + size, y + size),
        };
        for x in column(outer.x0 + edge, outer.x1 - edge, size, size + space) {
            shapes.push(square(x, outer.y0 + edge));
            shapes.push(square(x, inner.y1 + edge));
        }
        for y in column(inner.y0 + edge, inner.y1 - edge, size, size + space) {
            shapes.push(square(outer.x0 + edge, y));
            shapes.push(square(inner.x1 + edge, y));
        }
    }

    // Tie the ring to the body net's tracks, where a row has one
    let mut pins: Vec<Pin> = Vec::new();
    let ring_x = outer.x0 + RING_WIDTH / 2;
    let half = STUB_WIDTH / 2;
    let via_half = rule::VIA1_SIZE / 2;
    for (row, y0) in &rows {
        for (k, net) in row.tracks.iter().enumerate() {
            let y = y0 + row.frame.track_y(k);
            let first = row
                .stubs
                .iter()
                .filter(|s| &s.0 == net)
                .map(|s| s.1)
                .min()
                .ok_or_else(|| format!("net {net} has a track but no stub"))?;
            let reach = via_half + rule::VIA1_ENCLOSURE_END;
            if *net == plan.body {
                shapes.push(Shape {
                    layer: Layer::Met2,
                    rect: Rect::new(ring_x - reach, y - half, first, y + half),
                });
                shapes.push(Shape {
                    layer: Layer::Via1,
                    rect: Rect::new(ring_x - via_half, y - via_half, ring_x + via_half, y + via_half),
                });
            }
            if !pins.iter().any(|p| &p.name == net) {
                let x0 = first - reach;
                pins.push(Pin {
                    name: net.clone(),
                    layer: Layer::Met2,
                    rect: Rect::new(x0, y - half, x0 + 2 * reach, y + half),
                });
            }
        }
    }
    if !pins.iter().any(|p| p.name == plan.body) {
        pins.push(Pin {
            name: plan.body.clone(),
            layer: Layer::Met1,
            rect: Rect::new(outer.x0, outer.y0, outer.x0 + 2 * RING_WIDTH, outer.y0 + RING_WIDTH),
        });
    }

    // Cover the group with its well and one thick-oxide shape
    let has_well = polarity == Polarity::P;
    let marker = if has_well {
        let well = grow(&outer, rule::HV_NWELL_ENCLOSURE);
        shapes.push(Shape {
            layer: Layer::Nwell,
            rect: well,
        });
        well
    } else {
        grow(&outer, rule::HVI_ENCLOSURE)
    };
    shapes.push(Shape {
        layer: Layer::Hvi,
        rect: marker,
    });
    Ok(Group {
        shapes,
        pins,
        extent: marker,
        has_well,
    })
}

/// Place groups left to right with the hvnwell.8 spacing between their thick-oxide shapes, and check the ports
pub fn place(name: &str, ports: &[String], groups: Vec<Group>) -> Result<Drawing, String> {
    let mut shapes: Vec<Shape> = Vec::new();
    let mut pins: Vec<Pin> = Vec::new();
    let mut x = 0;
    for group in groups {
        let (dx, dy) = (x - group.extent.x0, -group.extent.y0);
        shapes.extend(group.shapes.iter().map(|s| Shape {
            layer: s.layer,
            rect: s.rect.translate(dx, dy),
        }));
        for pin in group.pins {
            if pins.iter().any(|p| p.name == pin.name) {
                return Err(format!(
                    "{name}: net {} reaches two groups, and the generator draws no wire between groups",
                    pin.name
                ));
            }
            pins.push(Pin {
                rect: pin.rect.translate(dx, dy),
                ..pin
            });
        }
        x += group.extent.width() + rule::HV_NWELL_SPACE;
    }

    // Hold every port to one pin and every pin to a port
    for port in ports {
        if !pins.iter().any(|p| &p.name == port) {
            return Err(format!("{name}: port {port} reaches no drawn device"));
        }
    }
    if let Some(pin) = pins.iter().find(|p| !ports.contains(&p.name)) {
        return Err(format!("{name}: net {} is drawn but is no port", pin.name));
    }

    // Check the grid and move the origin to the lower-left corner
    let extent = bounds(&shapes, |_| true).ok_or_else(|| format!("{name}: nothing drawn"))?;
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
    Ok(Drawing {
        name: name.to_string(),
        shapes: shapes
            .into_iter()
            .map(|s| Shape {
                layer: s.layer,
                rect: s.rect.translate(dx, dy),
            })
            .collect(),
        pins: pins
            .into_iter()
            .map(|p| Pin {
                rect: p.rect.translate(dx, dy),
                ..p
            })
            .collect(),
        extent: extent.translate(dx, dy),
    })
}

/// Draw a cell's groups from its netlist, every transistor exactly once
pub fn draw_cell(netlist: &str, name: &str, plan: &[GroupPlan]) -> Result<Drawing, String> {
    let (ports, devices) = parse_subckt(netlist, name)?;
    let mut placed: Vec<&str> = Vec::new();
    for group in plan {
        for row in &group.rows {
            match row {
                RowPlan::Chain(names) => placed.extend(names.iter().map(|n| n.as_str())),
                RowPlan::Pair(a, b) => placed.extend([a.as_str(), b.as_str()]),
            }
        }
    }
    for mos in &devices {
        match placed.iter().filter(|&&n| n == mos.name).count() {
            1 => {}
            0 => return Err(format!("{name}: {} is in no row", mos.name)),
            n => return Err(format!("{name}: {} is placed {n} times", mos.name)),
        }
    }
    let groups = plan
        .iter()
        .map(|g| draw_group(g, &devices).map_err(|e| format!("{name}: {e}")))
        .collect::<Result<Vec<_>, _>>()?;
    place(name, &ports, groups)
}

/// Transistors and MIM units that a cell's netlist holds in its own subcircuits, other cells' instances left out
pub fn census(netlist: &str, cell: &str) -> Result<(Vec<Mos>, u32), String> {
    let mut devices = Vec::new();
    let mut units = 0;
    for raw in netlist.lines() {
        let line = raw.trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        if !line.starts_with(['X', 'x']) {
            continue;
        }
        if line.contains("_g5v0d10v5 ") {
            devices.push(Mos::parse(line).map_err(|e| format!("{cell}: {e}"))?);
        } else if words.contains(&"sky130_fd_pr__cap_mim_m3_1") {
            let count = words
                .iter()
                .find_map(|w| w.strip_prefix("m=").or_else(|| w.strip_prefix("M=")))
                .ok_or_else(|| format!("{cell}: `{line}` gives no m"))?;
            units += count
                .parse::<u32>()
                .map_err(|_| format!("{cell}: m = {count} is not a whole count in `{line}`"))?;
        }
    }
    if devices.is_empty() && units == 0 {
        return Err(format!("{cell}: the netlist holds no transistor and no MIM unit"));
    }
    Ok((devices, units))
}

/// Polarity (true for a pfet), body, width and length of one row
type RowKey = (bool, String, i64, i64);

/// Area estimate of a cell in um2, before its floorplan exists
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Estimate {
    pub fingers: u32,
    pub rows: usize,
    pub groups: usize,
    pub row_um2: f64,
    pub ring_um2: f64,
    pub mim_units: u32,
    pub mim_um2: f64,
}

impl Estimate {
    pub fn total_um2(&self) -> f64 {
        self.row_um2 + self.ring_um2 + self.mim_um2
    }
}

/// Estimate a cell's area as this generator would draw it: one row for each polarity, body and size with its
/// dummies and tracks, each group of one polarity and body a square in its ring, well and marker with the
/// hvnwell.8 gap around it, and the MIM units at the array's pitch beside the rows
pub fn estimate(devices: &[Mos], mim_units: u32, mim_pitch_nm: (i64, i64)) -> Estimate {
    // Key each row by polarity, body, width and length, and count its fingers and nets
    let mut rows: BTreeMap<RowKey, (u32, Vec<String>)> = BTreeMap::new();
    for mos in devices {
        let key = (mos.polarity == Polarity::P, mos.body.clone(), mos.width, mos.length);
        let entry = rows.entry(key).or_default();
        entry.0 += mos.fingers;
        for net in [&mos.drain, &mos.gate, &mos.source] {
            if !entry.1.contains(net) {
                entry.1.push(net.clone());
            }
        }
    }

    // Add each row's area to its group
    let mut groups: BTreeMap<(bool, String), f64> = BTreeMap::new();
    let mut row_um2 = 0.0;
    for ((pfet, body, width, length), (fingers, nets)) in &rows {
        let frame = RowFrame::new(*width, *length);
        let long = (*fingers as i64 + 2) * (length + frame.strip) + frame.strip;
        let high = frame.track_y(nets.len() - 1) + STUB_WIDTH / 2 + ROW_GAP;
        let area = long as f64 * high as f64 / 1e6;
        row_um2 += area;
        *groups.entry((*pfet, body.clone())).or_default() += area;
    }

    // Frame each group as a square in its ring, well or marker, and half the gap to its neighbours
    let mut ring_um2 = 0.0;
    for ((pfet, _), area) in &groups {
        let side = area.sqrt();
        let margin = (RING_CLEARANCE + RING_WIDTH) as f64 / 1000.0
            + if *pfet {
                rule::HV_NWELL_ENCLOSURE
            } else {
                rule::HVI_ENCLOSURE
            } as f64
                / 1000.0
            + rule::HV_NWELL_SPACE as f64 / 2000.0;
        ring_um2 += (side + 2.0 * margin).powi(2) - area;
    }
    let mim_um2 = mim_units as f64 * mim_pitch_nm.0 as f64 * mim_pitch_nm.1 as f64 / 1e6;
    Estimate {
        fingers: devices.iter().map(|d| d.fingers).sum(),
        rows: rows.len(),
        groups: groups.len(),
        row_um2,
        ring_um2,
        mim_units,
        mim_um2,
    }
}

/// One MIM capacitor of a netlist: `units` parallel units of `width` by `length` in nm, top plate first
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Mim {
    pub name: String,
    pub top: String,
    pub bottom: String,
    pub width: i64,
    pub length: i64,
    pub units: u32,
}

impl Mim {
    /// Read one instance line such as `XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=23 m=23`
    pub fn parse(line: &str) -> Result<Mim, String> {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 4 || !words[0].starts_with(['X', 'x']) || words[3] != "sky130_fd_pr__cap_mim_m3_1" {
            return Err(format!("`{line}` is not a MIM instance"));
        }
        let mut params: BTreeMap<String, &str> = BTreeMap::new();
        for word in &words[4..] {
            let (key, value) = word
                .split_once('=')
                .ok_or_else(|| format!("{}: `{word}` is not a parameter", words[0]))?;
            if params.insert(key.to_ascii_lowercase(), value).is_some() {
                return Err(format!("{}: {key} is given twice", words[0]));
            }
        }
        let get = |key: &str| {
            params
                .get(key)
                .copied()
                .ok_or_else(|| format!("{}: no {key} in `{line}`", words[0]))
        };
        let units: u32 = get("m")?
            .parse()
            .map_err(|_| format!("{}: m = {} is not a whole count", words[0], params["m"]))?;
        if params.contains_key("mf") && get("mf")? != get("m")? {
            return Err(format!("{}: MF and m differ in `{line}`", words[0]));
        }
        if units == 0 {
            return Err(format!("{}: m = 0 leaves no unit to draw", words[0]));
        }
        Ok(Mim {
            name: words[0].to_string(),
            top: words[1].to_string(),
            bottom: words[2].to_string(),
            width: grid_nm(get("w")?, "W", line)?,
            length: grid_nm(get("l")?, "L", line)?,
            units,
        })
    }
}

/// Devices of a cell with its subcircuits flattened in
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct Flat {
    pub ports: Vec<String>,
    pub transistors: Vec<Mos>,
    pub mims: Vec<Mim>,
}

/// Lines of a netlist with continuations joined and comments dropped
fn joined_lines(text: &str) -> Result<Vec<String>, String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines
                .last_mut()
                .ok_or_else(|| "a continuation line opens the netlist".to_string())?;
            last.push(' ');
            last.push_str(rest.trim());
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push(line.to_string());
        }
    }
    Ok(lines)
}

/// Flatten `cell` of a netlist: instances of the netlist's own subcircuits are expanded with their ports
/// mapped, and their inner nets and devices keep their own names, which must not meet another's
pub fn flatten(text: &str, cell: &str) -> Result<Flat, String> {
    let lines = joined_lines(text)?;
    let mut bodies: BTreeMap<String, (Vec<String>, Vec<String>)> = BTreeMap::new();
    let mut open: Option<(String, Vec<String>, Vec<String>)> = None;
    for line in &lines {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("").to_ascii_lowercase();
        if first == ".subckt" {
            if let Some((name, _, _)) = &open {
                return Err(format!("subcircuit {name} has no .ends before the next .subckt"));
            }
            let name = words.next().ok_or("a .subckt line names no subcircuit")?.to_string();
            open = Some((name, words.map(String::from).collect(), Vec::new()));
        } else if first == ".ends" {
            let (name, ports, body) = open.take().ok_or("an .ends line closes no subcircuit")?;
            if bodies.insert(name.clone(), (ports, body)).is_some() {
                return Err(format!("subcircuit {name} is defined twice"));
            }
        } else if let Some((_, _, body)) = &mut open {
            body.push(line.clone());
        }
    }
    if let Some((name, _, _)) = open {
        return Err(format!("{name}: the subcircuit has no .ends"));
    }
    let (ports, _) = bodies
        .get(cell)
        .ok_or_else(|| format!("the netlist holds no subcircuit {cell}"))?;
    let mut flat = Flat {
        ports: ports.clone(),
        ..Flat::default()
    };
    let map: BTreeMap<String, String> = ports.iter().map(|p| (p.clone(), p.clone())).collect();
    let mut owner: BTreeMap<String, String> = BTreeMap::new();
    expand(&bodies, cell, &map, &mut flat, &mut owner, cell, 0)?;
    Ok(flat)
}

fn expand(
    bodies: &BTreeMap<String, (Vec<String>, Vec<String>)>,
    cell: &str,
    map: &BTreeMap<String, String>,
    flat: &mut Flat,
    owner: &mut BTreeMap<String, String>,
    path: &str,
    depth: usize,
) -> Result<(), String> {
    if depth > 8 {
        return Err(format!("{cell}: subcircuits nest more than 8 deep"));
    }
    let (_, body) = &bodies[cell];

    // Name a net of this subcircuit in the flat cell; an inner net keeps its name if no other owns it
    let net = |name: &str, owner: &mut BTreeMap<String, String>| -> Result<String, String> {
        if let Some(outer) = map.get(name) {
            return Ok(outer.clone());
        }
        match owner.get(name) {
            Some(other) if other != path => Err(format!(
                "{cell}: inner net {name} of {path} meets a net of the same name in {other}, so flattening would join them"
            )),
            _ => {
                owner.insert(name.to_string(), path.to_string());
                Ok(name.to_string())
            }
        }
    };
    for line in body {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words[0].starts_with(['X', 'x']) {
            return Err(format!("{cell}: `{line}` is no instance that the device generator reads"));
        }
        let taken = |name: &str, flat: &Flat| {
            flat.transistors.iter().any(|m| m.name == name) || flat.mims.iter().any(|m| m.name == name)
        };
        if line.contains("_g5v0d10v5 ") {
            let mut mos = Mos::parse(line).map_err(|e| format!("{cell}: {e}"))?;
            if taken(&mos.name, flat) {
                return Err(format!("{cell}: device {} is named twice in the flat cell", mos.name));
            }
            for terminal in [&mut mos.drain, &mut mos.gate, &mut mos.source, &mut mos.body] {
                *terminal = net(terminal, owner)?;
            }
            flat.transistors.push(mos);
        } else if words.contains(&"sky130_fd_pr__cap_mim_m3_1") {
            let mut mim = Mim::parse(line).map_err(|e| format!("{cell}: {e}"))?;
            if taken(&mim.name, flat) {
                return Err(format!("{cell}: device {} is named twice in the flat cell", mim.name));
            }
            mim.top = net(&mim.top, owner)?;
            mim.bottom = net(&mim.bottom, owner)?;
            flat.mims.push(mim);
        } else {
            let sub = words[words.len() - 1];
            let (sub_ports, _) = bodies
                .get(sub)
                .ok_or_else(|| format!("{cell}: `{line}` names {sub}, which the netlist does not define"))?;
            let args = &words[1..words.len() - 1];
            if args.len() != sub_ports.len() {
                return Err(format!(
                    "{cell}: {} gives {} nets to {sub}, which has {} ports",
                    words[0],
                    args.len(),
                    sub_ports.len()
                ));
            }
            let mut inner = BTreeMap::new();
            for (port, arg) in sub_ports.iter().zip(args) {
                inner.insert(port.clone(), net(arg, owner)?);
            }
            expand(bodies, sub, &inner, flat, owner, &format!("{path}/{}", words[0]), depth + 1)?;
        }
    }
    Ok(())
}
