//! Device generator tests

use std::path::PathBuf;
use suitra::layout::device::{self, GroupPlan, Mos, Polarity, Routing, RowPlan};
use suitra::layout::drawing::Drawing;
use suitra::layout::geom::Rect;
use suitra::layout::kit::{rule, Layer};
use suitra::layout::{gds, route, test_cell};

const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("device");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

fn line(model: &str, w: &str, l: &str, m: &str) -> String {
    format!("XM1 D G S B {model} L={l} W={w} nf=1 mult={m} m={m}")
}

fn refused(text: &str, expected: &str) {
    let error = Mos::parse(text).expect_err(text);
    println!("refused `{text}`: {error}");
    assert!(error.contains(expected), "{error}");
}

/// Netlist of the test cell with the op-amp pair's size and count given
fn test_netlist(pair: &str) -> String {
    let ports = "D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 D5 G5 XA XB INP INN TAIL VDD VSS";
    format!(
        ".subckt mx2_devices {ports}\n\
         XNL D1 G1 S1 VSS {NFET} L=20 W=0.42 nf=1 mult=2 m=2\n\
         XNS D2 G2 S2 VSS {NFET} L=0.5 W=2 nf=1 mult=1 m=1\n\
         XNW D3 G3 S3 VSS {NFET} L=1 W=10.175 nf=1 mult=2 m=2\n\
         XPL D4 G4 VDD VDD {PFET} L=2 W=10 nf=1 mult=2 m=2\n\
         XPS D5 G5 VDD VDD {PFET} L=2 W=10 nf=1 mult=1 m=1\n\
         XPA XA INP TAIL TAIL {PFET} {pair}\n\
         XPB XB INN TAIL TAIL {PFET} {pair}\n\
         .ends\n"
    )
}

fn drawn(pair: &str) -> Result<Drawing, String> {
    route::draw_cell(&test_netlist(pair), test_cell::CELL_NAME, &test_cell::plan())
}

fn on(drawing: &Drawing, layer: Layer) -> Vec<Rect> {
    drawing
        .shapes
        .iter()
        .filter(|s| s.layer == layer)
        .map(|s| s.rect)
        .collect()
}

#[test]
fn a_line_gives_its_sizes_in_nm() {
    let mos = Mos::parse(&format!("XM1 X1 INP TAIL TAIL {PFET} L=1 W=10.075 nf=1 mult=14 m=14")).unwrap();
    println!("{mos:?}");
    assert_eq!(mos.polarity, Polarity::P);
    assert_eq!(
        (
            mos.drain.as_str(),
            mos.gate.as_str(),
            mos.source.as_str(),
            mos.body.as_str()
        ),
        ("X1", "INP", "TAIL", "TAIL")
    );
    assert_eq!((mos.width, mos.length, mos.fingers), (10_075, 1_000, 14));
}

#[test]
fn widths_and_lengths_at_their_least_are_drawn_and_one_step_less_is_refused() {
    assert!(Mos::parse(&line(NFET, "0.42", "0.5", "1")).is_ok());
    refused(&line(NFET, "0.415", "0.5", "1"), "difftap.2");
    refused(&line(NFET, "0.42", "0.495", "1"), "hvpoly.13");
}

#[test]
fn sizes_off_the_grid_are_refused() {
    refused(&line(NFET, "10.072", "1", "2"), "off the 5 nm grid");
    refused(&line(NFET, "10", "1.0001", "2"), "whole number of nm");
    assert!(Mos::parse(&line(NFET, "10.075", "1", "2")).is_ok());
}

#[test]
fn counts_that_cannot_be_drawn_are_refused() {
    refused(&line(NFET, "2", "0.5", "0"), "m = 0");
    refused(&format!("XM1 D G S B {NFET} L=0.5 W=2 nf=2 mult=1 m=1"), "nf must be 1");
    refused(
        &format!("XM1 D G S B {NFET} L=0.5 W=2 nf=1 mult=2 m=1"),
        "mult and m differ",
    );
}

#[test]
fn missing_or_garbled_lines_are_refused() {
    refused(&format!("XM1 D G S B {NFET} L=0.5 nf=1 m=1"), "no w");
    refused(&format!("XM1 D G S B {NFET} L=0.5 W=two m=1"), "not a number");
    refused(&format!("XM1 D G S B {NFET} L=0.5 W=2 m=1.5"), "not a whole count");
    refused(&format!("XM1 D G S B {NFET} L=0.5 W=2 W=3 m=1"), "given twice");
    refused("XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=2 m=1", "draws no");
    refused("XM1 D G S", "not a transistor");
    refused(&format!("R1 D G S B {NFET} L=0.5 W=2 m=1"), "not a transistor");
    assert!(device::parse_subckt("", "mx2_devices")
        .unwrap_err()
        .contains("no subcircuit"));
    let open = format!(".subckt cell A B\nXM1 A B B VSS {NFET} L=0.5 W=2 m=1\n");
    assert!(device::parse_subckt(&open, "cell").unwrap_err().contains("no .ends"));
}

#[test]
fn continuation_lines_join_their_instance() {
    let text = format!(".subckt cell A B VSS\nXM1 A B VSS VSS {NFET}\n+ L=0.5 W=2\n+ nf=1 m=3\n.ends\n");
    let (ports, devices) = device::parse_subckt(&text, "cell").unwrap();
    assert_eq!(ports, ["A", "B", "VSS"]);
    assert_eq!(devices[0].fingers, 3);
}

fn mos(name: &str, drain: &str, source: &str, fingers: u32) -> Mos {
    Mos::parse(&format!(
        "{name} {drain} G{name} {source} VSS {NFET} L=1 W=10 nf=1 m={fingers}"
    ))
    .unwrap()
}

#[test]
fn a_row_ends_in_dummies_tied_to_the_strip_beside_them() {
    let devices = [mos("XA", "D", "S", 3)];
    let nets = device::row_nets(&RowPlan::Chain(vec!["XA".into()]), &devices).unwrap();
    println!("{:?}", nets.strips);
    assert_eq!(nets.strips, ["S", "S", "D", "S", "D", "D"]);
    assert_eq!(nets.fingers.len(), 5);
    for end in [0, 4] {
        assert_eq!(nets.fingers[end].device, None);
    }
    assert_eq!(nets.fingers[0].gate, "S");
    assert_eq!(nets.fingers[4].gate, "D");
}

#[test]
fn chained_devices_share_the_strip_of_a_common_net() {
    let devices = [mos("XA", "D", "S", 2), mos("XB", "E", "S", 1)];
    let nets = device::row_nets(&RowPlan::Chain(vec!["XA".into(), "XB".into()]), &devices).unwrap();
    println!("{:?}", nets.strips);
    assert_eq!(nets.strips, ["S", "S", "D", "S", "E", "E"]);
    let apart = [mos("XA", "D", "S", 2), mos("XB", "E", "F", 1)];
    let error = device::row_nets(&RowPlan::Chain(vec!["XA".into(), "XB".into()]), &apart).unwrap_err();
    assert!(error.contains("shares no net"), "{error}");
}

#[test]
fn an_interleaved_pair_shares_its_centroid() {
    for fingers in [2, 4, 14] {
        let devices = [mos("XA", "DA", "S", fingers), mos("XB", "DB", "S", fingers)];
        let nets = device::row_nets(&RowPlan::Pair("XA".into(), "XB".into()), &devices).unwrap();
        let centre = |name: &str| {
            let places: Vec<f64> = nets
                .fingers
                .iter()
                .enumerate()
                .filter(|(_, f)| f.device.as_deref() == Some(name))
                .map(|(i, _)| i as f64)
                .collect();
            assert_eq!(places.len(), fingers as usize);
            places.iter().sum::<f64>() / places.len() as f64
        };
        println!("{fingers} a side: centroids {} and {}", centre("XA"), centre("XB"));
        assert_eq!(centre("XA"), centre("XB"));

        // Hold every finger between its own drain and the shared source
        for (i, finger) in nets.fingers.iter().enumerate() {
            let sides = [nets.strips[i].as_str(), nets.strips[i + 1].as_str()];
            match finger.device.as_deref() {
                Some("XA") => assert!(sides.contains(&"DA") && sides.contains(&"S")),
                Some("XB") => assert!(sides.contains(&"DB") && sides.contains(&"S")),
                _ => assert_eq!(sides[0], sides[1]),
            }
        }
    }
}

#[test]
fn a_pair_with_an_odd_count_or_unequal_halves_is_refused() {
    for (a, b, expected) in [
        (mos("XA", "DA", "S", 13), mos("XB", "DB", "S", 13), "even count"),
        (mos("XA", "DA", "S", 4), mos("XB", "DB", "S", 6), "no matched pair"),
        (mos("XA", "DA", "S", 6), mos("XB", "DB", "S", 4), "no matched pair"),
        (mos("XA", "DA", "S", 4), mos("XB", "DA", "S", 4), "drains apart"),
    ] {
        let error = device::row_nets(&RowPlan::Pair("XA".into(), "XB".into()), &[a, b]).unwrap_err();
        println!("refused: {error}");
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn the_test_cell_is_on_the_grid_with_exact_finger_sizes() {
    let drawing = drawn("L=1 W=10.075 nf=1 mult=14 m=14").unwrap();
    for shape in &drawing.shapes {
        let r = shape.rect;
        assert!(
            [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % rule::GRID == 0),
            "{shape:?}"
        );
    }

    // Measure each diffusion's height and the poly width over it
    let mut sizes: Vec<(i64, i64)> = Vec::new();
    for diff in on(&drawing, Layer::Diff) {
        for poly in on(&drawing, Layer::Poly) {
            if poly.y0 < diff.y0 && poly.y1 > diff.y1 && poly.x0 >= diff.x0 && poly.x1 <= diff.x1 {
                sizes.push((diff.height(), poly.width()));
            }
        }
    }
    sizes.sort();
    sizes.dedup();
    println!("drawn W and L in nm: {sizes:?}");
    assert_eq!(
        sizes,
        [
            (420, 20_000),
            (2_000, 500),
            (10_000, 2_000),
            (10_075, 1_000),
            (10_175, 1_000)
        ]
    );
}

#[test]
fn every_group_has_one_marker_over_its_ring_and_well() {
    let drawing = drawn("L=1 W=10.075 nf=1 mult=14 m=14").unwrap();
    let markers = on(&drawing, Layer::Hvi);
    let wells = on(&drawing, Layer::Nwell);
    assert_eq!(markers.len(), 3);
    assert_eq!(wells.len(), 2);
    for shape in drawing
        .shapes
        .iter()
        .filter(|s| matches!(s.layer, Layer::Diff | Layer::Tap))
    {
        let inside: Vec<&Rect> = markers.iter().filter(|m| m.contains(&shape.rect)).collect();
        assert_eq!(inside.len(), 1, "{shape:?} lies in no marker or straddles one");
        let m = inside[0];
        let enclosure = [
            shape.rect.x0 - m.x0,
            shape.rect.y0 - m.y0,
            m.x1 - shape.rect.x1,
            m.y1 - shape.rect.y1,
        ];
        assert!(
            enclosure.iter().all(|&e| e >= rule::HVI_ENCLOSURE),
            "{shape:?} in {m:?}"
        );
    }
    for well in &wells {
        assert!(
            markers.iter().any(|m| m.contains(well)),
            "{well:?} is not covered whole"
        );
    }
    let (a, b) = (wells[0], wells[1]);
    let gap = (a.x0.max(b.x0) - a.x1.min(b.x1)).max(a.y0.max(b.y0) - a.y1.min(b.y1));
    println!("wells {} nm apart", gap);
    assert!(gap >= rule::HV_NWELL_SPACE);
}

#[test]
fn every_port_has_one_pin_on_its_net() {
    let drawing = drawn("L=1 W=10.075 nf=1 mult=14 m=14").unwrap();
    let mut names: Vec<&str> = drawing.pins.iter().map(|p| p.name.as_str()).collect();
    names.sort();
    println!("pins: {names:?}");
    assert_eq!(names.len(), 20);
    names.dedup();
    assert_eq!(names.len(), 20);
}

#[test]
fn the_test_cell_refuses_an_odd_pair_and_a_missing_or_extra_device() {
    let error = drawn("L=1 W=10.075 nf=1 mult=13 m=13").unwrap_err();
    assert!(error.contains("even count"), "{error}");
    let without = test_netlist("L=1 W=10.075 nf=1 m=14").replace("XNS D2", "* XNS D2");
    let error = route::draw_cell(&without, test_cell::CELL_NAME, &test_cell::plan()).unwrap_err();
    assert!(error.contains("XNS"), "{error}");
    let extra = test_netlist("L=1 W=10.075 nf=1 m=14")
        .replace(".ends", &format!("XNX D2 G2 S2 VSS {NFET} L=0.5 W=2 m=1\n.ends"));
    let error = route::draw_cell(&extra, test_cell::CELL_NAME, &test_cell::plan()).unwrap_err();
    assert!(error.contains("XNX is in no row"), "{error}");
}

#[test]
fn a_group_refuses_a_body_apart_from_its_ring() {
    let devices = [Mos::parse(&format!("XP D G S VDD {PFET} L=1 W=10 m=2")).unwrap()];
    let plan = GroupPlan {
        body: "TAIL".into(),
        rows: vec![vec![RowPlan::Chain(vec!["XP".into()])]],
    };
    let error = device::draw_group(&plan, &devices, &Routing::default()).unwrap_err();
    assert!(error.contains("body on VDD"), "{error}");
    let nfets = [Mos::parse(&format!("XN D G S TAIL {NFET} L=1 W=10 m=2")).unwrap()];
    let plan = GroupPlan {
        body: "TAIL".into(),
        rows: vec![vec![RowPlan::Chain(vec!["XN".into()])]],
    };
    let error = device::draw_group(&plan, &nfets, &Routing::default()).unwrap_err();
    assert!(error.contains("ring is VSS"), "{error}");
}

#[test]
fn two_builds_of_the_test_cell_are_byte_identical() {
    let (first, second) = (scratch("first.gds"), scratch("second.gds"));
    gds::write(&drawn("L=1 W=10.075 nf=1 mult=14 m=14").unwrap(), &first).unwrap();
    gds::write(&drawn("L=1 W=10.075 nf=1 mult=14 m=14").unwrap(), &second).unwrap();
    let (a, b) = (std::fs::read(&first).unwrap(), std::fs::read(&second).unwrap());
    println!("{} bytes each", a.len());
    assert_eq!(a, b);
}

#[test]
fn census_counts_transistors_and_mim_units_of_the_cell_alone() {
    let text = format!(
        ".subckt cell A B VDD VSS\nXM1 A B VSS VSS {NFET} L=0.5 W=2 nf=1 m=4\nXM2 A B VDD VDD {PFET} L=0.5 W=4 nf=1 m=1\n\
         XC A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=23 m=23\nXSUB A B VDD VSS other_cell\n.ends\n"
    );
    let (devices, units) = device::census(&text, "cell").unwrap();
    println!("{} transistors, {units} MIM units", devices.len());
    assert_eq!((devices.len(), units), (2, 23));
    let garbled = text.replace("m=23", "m=two");
    assert!(device::census(&garbled, "cell")
        .unwrap_err()
        .contains("not a whole count"));
    assert!(device::census(".subckt cell A\n.ends\n", "cell")
        .unwrap_err()
        .contains("no transistor"));
}

#[test]
fn estimate_of_one_row_matches_a_hand_calculation() {
    let devices = [Mos::parse(&format!("XM1 D G S VSS {NFET} L=0.5 W=2 nf=1 m=4")).unwrap()];

    // Six fingers of 0.5 um with dummies and seven strips of 0.3 um, by the diffusion, the pad, three tracks,
    // and the gap over a tap bar to the next row
    let long: f64 = 6.0 * 0.8 + 0.3;
    let high = 2.0 + 0.235 + 0.17 + 0.3 + 2.0 * 0.42 + 0.13 + (0.3 + 0.41 + 0.55);
    let row = long * high;
    let margin = 0.55 + 0.41 + 0.18 + 1.0;
    let ring = (row.sqrt() + 2.0 * margin).powi(2) - row;
    let mim = 3.0 * 6.8 * 6.8;
    let guess = device::estimate(&devices, 3, (6800, 6800));
    println!("hand: row {row:.4} um2, ring {ring:.4} um2; estimate {guess:?}");
    assert!((guess.row_um2 - row).abs() < 1e-9);
    assert!((guess.ring_um2 - ring).abs() < 1e-9);
    assert!((guess.mim_um2 - mim).abs() < 1e-9);
    assert_eq!((guess.fingers, guess.rows, guess.groups), (4, 1, 1));
}
