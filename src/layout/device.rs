//! Transistor rows, tap rings and thick-oxide groups

use crate::layout::drawing::Shape;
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

/// Parameters of an instance line, each given once, keyed in lower case
fn parameters<'a>(device: &str, words: &[&'a str]) -> Result<BTreeMap<String, &'a str>, String> {
    let mut params: BTreeMap<String, &str> = BTreeMap::new();
    for word in words {
        let (key, value) = word
            .split_once('=')
            .ok_or_else(|| format!("{device}: `{word}` is not a parameter"))?;
        if params.insert(key.to_ascii_lowercase(), value).is_some() {
            return Err(format!("{device}: {key} is given twice"));
        }
    }
    Ok(params)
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
        let params = parameters(words[0], &words[6..])?;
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
    let lines = joined_lines(text).map_err(|e| format!("{cell}: {e}"))?;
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

/// Fingers and source-drain strips of one row segment, strips[i] and strips[i + 1] on either side of fingers[i]
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RowNets {
    pub strips: Vec<String>,
    pub fingers: Vec<Finger>,
}

/// Devices of one diffusion segment: placed one after the other, or two of a matched pair interleaved ABBA.
/// A chain item is a device's name, or `NAME:K` for K of its fingers when the device spans several rows
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RowPlan {
    Chain(Vec<String>),
    Pair(String, String),
}

impl RowPlan {
    /// Devices of the segment with the fingers that it draws of each
    pub fn parts(&self, devices: &[Mos]) -> Result<Vec<(String, u32)>, String> {
        match self {
            RowPlan::Chain(items) => items
                .iter()
                .map(|item| part(item, devices).map(|(mos, k)| (mos.name.clone(), k)))
                .collect(),
            RowPlan::Pair(a, b) => Ok(vec![
                (a.clone(), find(devices, a)?.fingers),
                (b.clone(), find(devices, b)?.fingers),
            ]),
        }
    }
}

fn find<'a>(devices: &'a [Mos], name: &str) -> Result<&'a Mos, String> {
    devices
        .iter()
        .find(|d| d.name == name)
        .ok_or_else(|| format!("the row names {name}, which the netlist does not hold"))
}

/// Device and finger count of a chain item
fn part<'a>(item: &str, devices: &'a [Mos]) -> Result<(&'a Mos, u32), String> {
    match item.split_once(':') {
        None => {
            let mos = find(devices, item)?;
            Ok((mos, mos.fingers))
        }
        Some((name, count)) => {
            let mos = find(devices, name)?;
            let k: u32 = count
                .parse()
                .map_err(|_| format!("`{item}` gives no whole count of fingers"))?;
            if k == 0 || k > mos.fingers {
                return Err(format!("`{item}` asks for {k} of the {} fingers of {name}", mos.fingers));
            }
            Ok((mos, k))
        }
    }
}

/// Strip and finger nets of a segment, with a dummy finger at each end tied to the strip beside it
pub fn row_nets(plan: &RowPlan, devices: &[Mos]) -> Result<RowNets, String> {
    let mut strips: Vec<String> = Vec::new();
    let mut fingers: Vec<Finger> = Vec::new();
    let finger = |mos: &Mos| Finger {
        gate: mos.gate.clone(),
        device: Some(mos.name.clone()),
    };
    match plan {
        RowPlan::Chain(items) => {
            if items.is_empty() {
                return Err("a row holds no device".into());
            }
            let parts = items
                .iter()
                .map(|item| part(item, devices))
                .collect::<Result<Vec<_>, _>>()?;
            for (i, &(mos, count)) in parts.iter().enumerate() {
                // Share the diffusion with the strip before, from whichever side matches
                let (first, second) = match strips.last() {
                    None => {
                        // Start the first device so that its last strip meets the next device
                        fn ends_on<'b>(start: &'b String, other: &'b String, count: u32) -> &'b String {
                            if count % 2 == 1 {
                                other
                            } else {
                                start
                            }
                        }
                        let meets = |net: &String| {
                            parts
                                .get(i + 1)
                                .is_none_or(|(next, _)| *net == next.source || *net == next.drain)
                        };
                        if meets(ends_on(&mos.source, &mos.drain, count)) {
                            (&mos.source, &mos.drain)
                        } else {
                            (&mos.drain, &mos.source)
                        }
                    }
                    Some(last) if *last == mos.source => (&mos.source, &mos.drain),
                    Some(last) if *last == mos.drain => (&mos.drain, &mos.source),
                    Some(last) => {
                        return Err(format!(
                            "{} shares no net with the strip before it ({last}), so it cannot continue the row",
                            mos.name
                        ))
                    }
                };
                if strips.is_empty() {
                    strips.push(first.clone());
                }
                for k in 0..count {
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

    // End the segment in a dummy finger on each side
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

/// Common size and polarity of a segment's devices
fn row_size(plan: &RowPlan, devices: &[Mos]) -> Result<(Polarity, i64, i64), String> {
    let parts = plan.parts(devices)?;
    let first = find(devices, &parts.first().ok_or("a row holds no device")?.0)?;
    for (name, _) in &parts {
        let mos = find(devices, name)?;
        if (mos.polarity, mos.width, mos.length) != (first.polarity, first.width, first.length) {
            return Err(format!(
                "{} and {} differ in type or size, so they cannot share a diffusion segment",
                first.name, mos.name
            ));
        }
    }
    Ok((first.polarity, first.width, first.length))
}

/// Side of the cell whose spine a net's tracks run to
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Side {
    Left,
    Right,
}

/// Vertical metal 3 line that joins a net's rows: over the core at an x of the group's own frame, or in the
/// margin on one side, beyond every group
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Spine {
    At(i64),
    Margin(Side),
}

impl Spine {
    pub fn side(self) -> Side {
        match self {
            Spine::At(x) if x < 0 => Side::Left,
            Spine::At(_) => Side::Right,
            Spine::Margin(side) => side,
        }
    }
}

/// Nets that leave their row for a spine, and the mirror partner of each paired net
#[derive(Debug, Clone, Default)]
pub struct Routing {
    pub spines: BTreeMap<String, Spine>,
    pub mirror: BTreeMap<String, String>,
}

impl Routing {
    /// The same routing seen from a group whose frame lies `dx` right of the cell's
    pub fn shifted(&self, dx: i64) -> Routing {
        Routing {
            spines: self
                .spines
                .iter()
                .map(|(net, spine)| {
                    let moved = match *spine {
                        Spine::At(x) => Spine::At(x - dx),
                        other => other,
                    };
                    (net.clone(), moved)
                })
                .collect(),
            mirror: self.mirror.clone(),
        }
    }
}

/// Half the length of a via 2's metal 2 pad along its track
pub const VIA2_PAD_HALF: i64 = (rule::VIA2_SIZE + 2 * 85) / 2;

/// Ringed group of rows of one polarity, whose tap ring and well carry `body`; each row is a list of
/// diffusion segments side by side, drawn bottom to top and centred on the cell's vertical axis
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct GroupPlan {
    pub body: String,
    pub rows: Vec<Vec<RowPlan>>,
}

/// End of a metal 2 track that the cell's router may carry on to its net's spine
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Terminal {
    pub net: String,
    pub y: i64,
    pub x0: i64,
    pub x1: i64,
}

/// Drawn group: shapes, its track ends, and its thick-oxide extent
#[derive(Debug, Clone)]
pub struct Group {
    pub shapes: Vec<Shape>,
    pub terminals: Vec<Terminal>,
    pub extent: Rect,
    pub has_well: bool,
}

/// Width of a contacted metal 1 strip that takes a via 1
pub const STUB_WIDTH: i64 = rule::VIA1_SIZE + 2 * rule::VIA1_ENCLOSURE;
/// Margin over a spacing rule where the generator sets the spacing itself
const MARGIN: i64 = 20;
/// Pitch of the horizontal metal 2 tracks above a row
const TRACK_PITCH: i64 = STUB_WIDTH + rule::MET2_SPACE + MARGIN;
/// Least gap between two track pieces on one track, clear of a via 2 pad at either end
const TRACK_END_GAP: i64 = 400;
/// Gate contact to the first track, which leaves room for the stubs' vias above the pads
const PAD_TO_TRACK: i64 = 300;
/// Top of a row's highest track to the tap bar above it, clear of the row's metal
const BAR_CLEARANCE: i64 = 300;
/// Diffusion of one segment to the next segment's in a row
const SEGMENT_GAP: i64 = 600;
/// Wiring of the rows to the inner edge of the tap ring, above every li1 and metal 1 spacing
const WIRING_TO_RING: i64 = 300;
/// Least length of an li1 strip of the least width that meets the least li1 area (li.6)
const LI_LEAST_LENGTH: i64 = (rule::LI_MIN_AREA / rule::LI_WIDTH / rule::GRID + 1) * rule::GRID;
/// Width of the tap ring, which holds a contact with its enclosure across it
const RING_WIDTH: i64 = rule::LICON_SIZE + 2 * rule::TAP_LICON_ENCLOSURE;
/// Diffusion to the inner edge of the tap ring, which also keeps the rows' implant off the ring's
const RING_CLEARANCE: i64 = 550;
/// Pitch of the contacts along a tap ring or bar
const RING_CONTACT_PITCH: i64 = 10_000;
/// Top of a row's highest track to the next row's diffusion, with a tap bar between them, so no
/// diffusion lies farther than the latch-up distance from a tap (LU.2, LU.3)
const ROW_GAP: i64 = BAR_CLEARANCE + RING_WIDTH + RING_CLEARANCE;

/// Vertical plan of a segment above its diffusion at y = 0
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
}

fn track_y(first_track: i64, k: usize) -> i64 {
    first_track + k as i64 * TRACK_PITCH
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

fn round_down(value: i64, step: i64) -> i64 {
    value.div_euclid(step) * step
}

/// Positions of squares of `size` at `pitch` from `start`, as many as fit below `end`
fn column(start: i64, end: i64, size: i64, pitch: i64) -> Vec<i64> {
    let mut out = Vec::new();
    let mut at = start;
    while at + size <= end {
        out.push(at);
        at += pitch;
    }
    out
}

/// Contact to metal 1 of a strip or a gate pad: its net, the x of its centre and the bottom of its stub
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Stub {
    pub net: String,
    pub x: i64,
    pub bottom: i64,
}

/// Row without its tracks: diffusion, gates and contacts, centred on x = 0
struct RowLayout {
    shapes: Vec<Shape>,
    stubs: Vec<Stub>,
    first_track: i64,
}

/// Draw one segment with its diffusion from x = `x0`, y = 0
fn draw_segment(
    nets: &RowNets,
    polarity: Polarity,
    width: i64,
    length: i64,
    x0: i64,
    shapes: &mut Vec<Shape>,
    stubs: &mut Vec<Stub>,
) -> Result<(RowFrame, i64), String> {
    let frame = RowFrame::new(width, length);
    let mut add = |layer: Layer, rect: Rect| {
        shapes.push(Shape {
            layer,
            rect: rect.translate(x0, 0),
        })
    };
    let count = nets.fingers.len();
    let segment_length = frame.strip_x(count) + frame.strip;

    // Draw the diffusion strip and its implant
    let diffusion = Rect::new(0, 0, segment_length, width);
    add(Layer::Diff, diffusion);
    let implant = match polarity {
        Polarity::N => Layer::Nsdm,
        Polarity::P => Layer::Psdm,
    };
    add(implant, grow(&diffusion, rule::IMPLANT_ENCLOSURE));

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
        stubs.push(Stub {
            net: net.clone(),
            x: x0 + cx,
            bottom: mcons[0] - rule::MET1_MCON_ENCLOSURE_END,
        });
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
        stubs.push(Stub {
            net: finger.gate.clone(),
            x: x0 + cx,
            bottom: pad - rule::MET1_MCON_ENCLOSURE_END,
        });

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
    Ok((frame, segment_length))
}

/// Draw a row's segments side by side, centred on x = 0, without tracks
fn layout_row(row: &[RowPlan], devices: &[Mos]) -> Result<(RowLayout, Polarity), String> {
    let mut shapes = Vec::new();
    let mut stubs = Vec::new();
    let mut first_track = 0;
    let mut polarity = None;
    let mut x = 0;
    for segment in row {
        let (kind, width, length) = row_size(segment, devices)?;
        if polarity.is_some_and(|p| p != kind) {
            return Err("a row mixes nfet and pfet segments".into());
        }
        polarity = Some(kind);
        let nets = row_nets(segment, devices)?;
        let (frame, long) = draw_segment(&nets, kind, width, length, x, &mut shapes, &mut stubs)?;
        first_track = first_track.max(frame.first_track);
        x += long + SEGMENT_GAP;
    }
    let polarity = polarity.ok_or("a row holds no segment")?;

    // Cover the segments with one implant, so no implant gap opens between them
    let diffusion = bounds(&shapes, |l| l == Layer::Diff).ok_or("a row without diffusion")?;
    let implant = match polarity {
        Polarity::N => Layer::Nsdm,
        Polarity::P => Layer::Psdm,
    };
    shapes.push(Shape {
        layer: implant,
        rect: grow(&diffusion, rule::IMPLANT_ENCLOSURE),
    });

    // Centre the row on the axis
    let shift = -round_down((x - SEGMENT_GAP) / 2, rule::GRID);
    for shape in &mut shapes {
        shape.rect = shape.rect.translate(shift, 0);
    }
    for stub in &mut stubs {
        stub.x += shift;
    }
    Ok((
        RowLayout {
            shapes,
            stubs,
            first_track,
        },
        polarity,
    ))
}

/// Span of a net's track piece, reaching past its stubs' vias and on to its spine, and for the body net
/// on to the tap ring on its spine's side
fn track_span(net: &str, stubs: &[Stub], routing: &Routing, body: &str) -> (i64, i64) {
    let reach = rule::VIA1_SIZE / 2 + rule::VIA1_ENCLOSURE_END;
    let xs = stubs.iter().filter(|s| s.net == net).map(|s| s.x);
    let (lo, hi) = (xs.clone().min().unwrap_or(0) - reach, xs.max().unwrap_or(0) + reach);
    let spine = routing.spines.get(net).copied();
    let far = |side: Side| match side {
        Side::Left => (i64::MIN / 4, hi),
        Side::Right => (lo, i64::MAX / 4),
    };
    if net == body {
        return far(spine.map(|s| s.side()).unwrap_or(Side::Left));
    }
    match spine {
        Some(Spine::Margin(Side::Left)) => (i64::MIN / 4, hi),
        Some(Spine::Margin(Side::Right)) => (lo, i64::MAX / 4),
        Some(Spine::At(x)) => (lo.min(x - VIA2_PAD_HALF), hi.max(x + VIA2_PAD_HALF)),
        None => (lo, hi),
    }
}

/// Give each net of a row a track by the left-edge method, a mirror pair on one track where both fit
pub fn assign_tracks(stubs: &[Stub], routing: &Routing, body: &str) -> BTreeMap<String, usize> {
    let mut nets: Vec<String> = Vec::new();
    for stub in stubs {
        if !nets.contains(&stub.net) {
            nets.push(stub.net.clone());
        }
    }
    let span = |net: &str| track_span(net, stubs, routing, body);
    nets.sort_by_key(|n| (span(n).0, n.clone()));
    let mut tracks: Vec<Vec<(i64, i64)>> = Vec::new();
    let mut given: BTreeMap<String, usize> = BTreeMap::new();
    let fits = |pieces: &Vec<(i64, i64)>, (a, b): (i64, i64)| {
        pieces
            .iter()
            .all(|&(c, d)| b + TRACK_END_GAP <= c || d + TRACK_END_GAP <= a)
    };
    for net in &nets {
        if given.contains_key(net) {
            continue;
        }
        let own = span(net);
        let partner = routing
            .mirror
            .get(net)
            .filter(|p| nets.contains(p) && !given.contains_key(*p));
        let mut k = 0;
        loop {
            if k == tracks.len() {
                tracks.push(Vec::new());
            }
            if fits(&tracks[k], own) {
                tracks[k].push(own);
                given.insert(net.clone(), k);
                if let Some(p) = partner {
                    if fits(&tracks[k], span(p)) {
                        tracks[k].push(span(p));
                        given.insert(p.clone(), k);
                    }
                }
                break;
            }
            k += 1;
        }
    }
    given
}

/// Row with its stubs, vias and tracks, and the track pieces that the router may carry on
struct DrawnRow {
    shapes: Vec<Shape>,
    terminals: Vec<Terminal>,
    top: i64,
    /// x of every stub of the body net, for the ring tie
    stubs: Vec<Stub>,
}

fn draw_row(
    row: &[RowPlan],
    devices: &[Mos],
    routing: &Routing,
    body: &str,
) -> Result<(DrawnRow, Polarity), String> {
    let (layout, polarity) = layout_row(row, devices)?;
    let RowLayout {
        mut shapes,
        stubs,
        first_track,
    } = layout;
    let tracks = assign_tracks(&stubs, routing, body);
    let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });

    // Run every stub up to its net's track and drop a via there
    let half = STUB_WIDTH / 2;
    let via_half = rule::VIA1_SIZE / 2;
    for stub in &stubs {
        let y = track_y(first_track, tracks[&stub.net]);
        add(
            Layer::Met1,
            Rect::new(
                stub.x - half,
                stub.bottom,
                stub.x + half,
                y + via_half + rule::VIA1_ENCLOSURE_END,
            ),
        );
        add(
            Layer::Via1,
            Rect::new(stub.x - via_half, y - via_half, stub.x + via_half, y + via_half),
        );
    }

    // Draw each track from its first via to its last
    let mut terminals = Vec::new();
    let mut top = 0;
    for (net, &k) in &tracks {
        let xs: Vec<i64> = stubs.iter().filter(|s| &s.net == net).map(|s| s.x).collect();
        let (Some(&x0), Some(&x1)) = (xs.iter().min(), xs.iter().max()) else {
            return Err(format!("net {net} has a track but no stub"));
        };
        let y = track_y(first_track, k);
        let reach = via_half + rule::VIA1_ENCLOSURE_END;
        add(Layer::Met2, Rect::new(x0 - reach, y - half, x1 + reach, y + half));
        terminals.push(Terminal {
            net: net.clone(),
            y,
            x0: x0 - reach,
            x1: x1 + reach,
        });
        top = top.max(y + half);
    }
    Ok((
        DrawnRow {
            shapes,
            terminals,
            top,
            stubs,
        },
        polarity,
    ))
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
pub fn draw_group(plan: &GroupPlan, devices: &[Mos], routing: &Routing) -> Result<Group, String> {
    if plan.rows.is_empty() {
        return Err(format!("the group of {} holds no row", plan.body));
    }
    let mut shapes: Vec<Shape> = Vec::new();
    let mut rows: Vec<DrawnRow> = Vec::new();
    let mut polarity = None;
    let mut bars: Vec<i64> = Vec::new();
    let mut y = 0;
    for row in &plan.rows {
        if !rows.is_empty() {
            bars.push(y - ROW_GAP + BAR_CLEARANCE);
        }
        for segment in row {
            for (name, _) in segment.parts(devices)? {
                let mos = find(devices, &name)?;
                if mos.body != plan.body {
                    return Err(format!(
                        "{name} has its body on {}, but its group's ring is tied to {}",
                        mos.body, plan.body
                    ));
                }
            }
        }
        let (drawn, kind) = draw_row(row, devices, routing, &plan.body)?;
        if polarity.is_some_and(|p| p != kind) {
            return Err(format!("the group of {} mixes nfet and pfet rows", plan.body));
        }
        polarity = Some(kind);
        let moved = DrawnRow {
            shapes: drawn
                .shapes
                .iter()
                .map(|s| Shape {
                    layer: s.layer,
                    rect: s.rect.translate(0, y),
                })
                .collect(),
            terminals: drawn
                .terminals
                .iter()
                .map(|t| Terminal { y: t.y + y, ..t.clone() })
                .collect(),
            top: drawn.top + y,
            stubs: drawn.stubs.clone(),
        };
        y = moved.top + ROW_GAP;
        shapes.extend(moved.shapes.iter().copied());
        rows.push(moved);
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

    // Round the ring outward to the grid, evenly about the axis
    let half_width = round_up(inner.x1.max(-inner.x0), rule::GRID);
    let inner = Rect::new(
        -half_width,
        round_down(inner.y0, rule::GRID),
        half_width,
        round_up(inner.y1, rule::GRID),
    );
    let outer = grow(&inner, RING_WIDTH);

    // Draw the tap ring with li1 and metal 1 over it, and its implant, with a bar across between rows
    let sides = frame_sides(&inner, &outer);
    let bar_rects: Vec<Rect> = bars
        .iter()
        .map(|&y0| Rect::new(inner.x0, y0, inner.x1, y0 + RING_WIDTH))
        .collect();
    let ring_implant = match polarity {
        Polarity::N => Layer::Psdm,
        Polarity::P => Layer::Nsdm,
    };
    for side in sides.iter().chain(bar_rects.iter()) {
        for layer in [Layer::Tap, Layer::Li1] {
            shapes.push(Shape { layer, rect: *side });
        }
    }
    for bar in &bar_rects {
        shapes.push(Shape {
            layer: ring_implant,
            rect: Rect::new(
                inner.x0,
                bar.y0 - rule::IMPLANT_ENCLOSURE,
                inner.x1,
                bar.y1 + rule::IMPLANT_ENCLOSURE,
            ),
        });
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

    // Contact the ring and its bars sparsely. Contacts at the least pitch gave Magic's resistance
    // extraction about 40,000 more pieces on the supply nets, and the taps carry only leakage.
    let edge = rule::TAP_LICON_ENCLOSURE;
    let square = |layer: Layer, x: i64, y: i64| Shape {
        layer,
        rect: Rect::new(x, y, x + rule::LICON_SIZE, y + rule::LICON_SIZE),
    };
    for x in column(outer.x0 + edge, outer.x1 - edge, rule::LICON_SIZE, RING_CONTACT_PITCH) {
        shapes.push(square(Layer::Licon, x, outer.y0 + edge));
        shapes.push(square(Layer::Licon, x, inner.y1 + edge));
    }
    for y in column(inner.y0 + edge, inner.y1 - edge, rule::LICON_SIZE, RING_CONTACT_PITCH) {
        shapes.push(square(Layer::Licon, outer.x0 + edge, y));
        shapes.push(square(Layer::Licon, inner.x1 + edge, y));
    }
    for bar in &bar_rects {
        for x in column(inner.x0 + edge, inner.x1 - edge, rule::LICON_SIZE, RING_CONTACT_PITCH) {
            shapes.push(square(Layer::Licon, x, bar.y0 + edge));
        }
    }

    // Tie the ring to the body net's tracks on the side of its spine
    let side = routing.spines.get(&plan.body).map(|s| s.side()).unwrap_or(Side::Left);
    let ring_x = match side {
        Side::Left => outer.x0 + RING_WIDTH / 2,
        Side::Right => outer.x1 - RING_WIDTH / 2,
    };

    // Strap the tie side alone on metal 1, so the ring's metal forms no loop
    let strap = Rect::new(ring_x - RING_WIDTH / 2, outer.y0, ring_x + RING_WIDTH / 2, outer.y1);
    shapes.push(Shape {
        layer: Layer::Met1,
        rect: strap,
    });
    for y in column(outer.y0 + edge, outer.y1 - edge, rule::MCON_SIZE, RING_CONTACT_PITCH / 4) {
        shapes.push(Shape {
            layer: Layer::Mcon,
            rect: Rect::new(strap.x0 + edge, y, strap.x0 + edge + rule::MCON_SIZE, y + rule::MCON_SIZE),
        });
    }
    let half = STUB_WIDTH / 2;
    let via_half = rule::VIA1_SIZE / 2;
    let reach = via_half + rule::VIA1_ENCLOSURE_END;
    let via = |x: i64, y: i64| Shape {
        layer: Layer::Via1,
        rect: Rect::new(x - via_half, y - via_half, x + via_half, y + via_half),
    };
    let mut terminals = Vec::new();
    for row in &rows {
        for terminal in &row.terminals {
            if terminal.net == plan.body {
                let (x0, x1) = (terminal.x0.min(ring_x - reach), terminal.x1.max(ring_x + reach));
                shapes.push(Shape {
                    layer: Layer::Met2,
                    rect: Rect::new(x0, terminal.y - half, x1, terminal.y + half),
                });
                shapes.push(via(ring_x, terminal.y));
                terminals.push(Terminal {
                    x0,
                    x1,
                    ..terminal.clone()
                });
            } else {
                terminals.push(terminal.clone());
            }
        }
    }

    // Give the ring its own track end at its top side, so a ring with no body track is tied too
    let top_y = outer.y1 - RING_WIDTH / 2;
    shapes.push(via(ring_x, top_y));
    shapes.push(Shape {
        layer: Layer::Met2,
        rect: Rect::new(ring_x - reach, top_y - half, ring_x + reach, top_y + half),
    });
    terminals.push(Terminal {
        net: plan.body.clone(),
        y: top_y,
        x0: ring_x - reach,
        x1: ring_x + reach,
    });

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
        terminals,
        extent: marker,
        has_well,
    })
}

/// Stub positions of every net in every row, before tracks are given
pub fn stub_positions(plan: &[GroupPlan], devices: &[Mos]) -> Result<Vec<Vec<(String, i64)>>, String> {
    let mut rows = Vec::new();
    for group in plan {
        for row in &group.rows {
            let (layout, _) = layout_row(row, devices)?;
            rows.push(layout.stubs.into_iter().map(|s| (s.net, s.x)).collect());
        }
    }
    Ok(rows)
}

/// Check that every transistor of the netlist is drawn with all its fingers, exactly once
pub fn check_placed(name: &str, plan: &[GroupPlan], devices: &[Mos]) -> Result<(), String> {
    let mut drawn: BTreeMap<String, u32> = BTreeMap::new();
    for group in plan {
        for row in &group.rows {
            for segment in row {
                for (device, count) in segment.parts(devices).map_err(|e| format!("{name}: {e}"))? {
                    *drawn.entry(device).or_default() += count;
                }
            }
        }
    }
    for mos in devices {
        match drawn.get(&mos.name) {
            None => return Err(format!("{name}: {} is in no row", mos.name)),
            Some(&n) if n != mos.fingers => {
                return Err(format!(
                    "{name}: {} has {} fingers, but the rows draw {n}",
                    mos.name, mos.fingers
                ))
            }
            _ => {}
        }
    }
    Ok(())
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
        let high = track_y(frame.first_track, nets.len() - 1) + STUB_WIDTH / 2 + ROW_GAP;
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
        let params = parameters(words[0], &words[4..])?;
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
