//! Transistor cell layout check tests

use gds21::{
    GdsArrayRef, GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};
use std::path::PathBuf;
use std::time::Instant;
use suitra::layout::check::Report;
use suitra::layout::device::flatten;
use suitra::layout::device_check::{check_cell, check_file};
use suitra::layout::gds;
use suitra::layout::geom::Rect;
use suitra::layout::kit::Layer;

/// Width of the fixtures' diffusion, their gate length and the length of a source or drain piece
const WIDTH: i64 = 1000;
const LENGTH: i64 = 500;
const PIECE: i64 = 400;
const RING_WIDTH: i64 = 400;

const ROW_NETLIST: &str = "\
.subckt row D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=2
.ends
";

const PAIR_NETLIST: &str = "\
.subckt pair DA DB INP INN S
XPA DA INP S S sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=2
XPB DB INN S S sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=2
.ends
";

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("device_check");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

/// Rectangles and labels of one fixture cell, and the cells it places
#[derive(Default, Clone)]
struct Cell {
    boxes: Vec<(Layer, Rect)>,
    texts: Vec<(Layer, i64, i64, String)>,
    references: Vec<GdsElement>,
}

impl Cell {
    fn add(&mut self, layer: Layer, rect: Rect) {
        self.boxes.push((layer, rect));
    }

    /// Label the net under (x, y) on a metal or li1 label datatype
    fn label(&mut self, layer: Layer, x: i64, y: i64, net: &str) {
        self.texts.push((layer, x, y, net.to_string()));
    }

    /// Contact a conductor with a licon and cover it with labelled li1
    fn contact(&mut self, x: i64, y: i64, net: &str) {
        self.add(Layer::Licon, Rect::new(x, y, x + 170, y + 170));
        self.add(Layer::Li1, Rect::new(x, y - 80, x + 170, y + 250));
        self.label(Layer::Li1, x + 85, y + 85, net);
    }

    fn gds(&self, name: &str) -> GdsStruct {
        let mut strukt = GdsStruct::new(name);
        for (layer, r) in &self.boxes {
            let (layer, datatype) = layer.gds();
            let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
            strukt.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype,
                xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
                ..Default::default()
            }));
        }
        for (layer, x, y, text) in &self.texts {
            strukt.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: text.clone(),
                layer: layer.gds().0,
                texttype: layer.label_datatype().expect("labels lie on li1 or metal"),
                xy: GdsPoint::new(*x as i32, *y as i32),
                ..Default::default()
            }));
        }
        strukt.elems.extend(self.references.iter().cloned());
        strukt
    }
}

fn write(name: &str, structs: Vec<GdsStruct>) -> PathBuf {
    let mut lib = GdsLibrary::new("fixture");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = structs;
    let path = scratch(name);
    lib.save(&path).unwrap();
    path
}

fn netlist(name: &str, text: &str) -> PathBuf {
    let path = scratch(name);
    std::fs::write(&path, text).unwrap();
    path
}

/// Row of fingers along x from the origin: `pieces` are the diffusion nets, `gates` the gate nets between them,
/// and `shift` moves one gate along x
fn row(cell: &mut Cell, pfet: bool, pieces: &[&str], gates: &[&str], shift: Option<(usize, i64)>) -> Rect {
    assert_eq!(pieces.len(), gates.len() + 1);
    let pitch = LENGTH + PIECE;
    let diffusion = Rect::new(0, 0, pieces.len() as i64 * pitch - LENGTH, WIDTH);
    cell.add(Layer::Diff, diffusion);
    let implant = if pfet { Layer::Psdm } else { Layer::Nsdm };
    cell.add(
        implant,
        Rect::new(
            diffusion.x0 - 125,
            diffusion.y0 - 125,
            diffusion.x1 + 125,
            diffusion.y1 + 125,
        ),
    );
    for (i, net) in pieces.iter().enumerate() {
        cell.contact(i as i64 * pitch + 115, 400, net);
    }
    for (i, net) in gates.iter().enumerate() {
        let moved = shift.filter(|(k, _)| *k == i).map_or(0, |(_, by)| by);
        let x = PIECE + i as i64 * pitch + moved;
        cell.add(Layer::Poly, Rect::new(x, -200, x + LENGTH, WIDTH + 700));
        cell.contact(x + 165, WIDTH + 350, net);
    }
    diffusion
}

/// Tap ring around `inner` under its implant, with a gap of `gap` nm in its right side and a metal 1 label
fn ring(cell: &mut Cell, inner: Rect, p_tap: bool, net: &str, gap: Option<i64>) {
    let (x0, y0, x1, y1) = (inner.x0, inner.y0, inner.x1, inner.y1);
    let w = RING_WIDTH;
    let middle = (y0 + y1) / 2;
    let mut sides = vec![
        Rect::new(x0 - w, y0 - w, x1 + w, y0),
        Rect::new(x0 - w, y1, x1 + w, y1 + w),
        Rect::new(x0 - w, y0, x0, y1),
    ];
    match gap {
        Some(g) => sides.extend([Rect::new(x1, y0, x1 + w, middle), Rect::new(x1, middle + g, x1 + w, y1)]),
        None => sides.push(Rect::new(x1, y0, x1 + w, y1)),
    }
    let implant = if p_tap { Layer::Psdm } else { Layer::Nsdm };
    for side in sides {
        cell.add(Layer::Tap, side);
        cell.add(implant, side);
    }

    // Tie the ring through li1 and an mcon to labelled metal 1
    let (cx, cy) = (x0 + 1000, y0 - 285);
    cell.add(Layer::Licon, Rect::new(cx, cy, cx + 170, cy + 170));
    cell.add(Layer::Li1, Rect::new(cx, cy, cx + 170, cy + 170));
    cell.add(Layer::Mcon, Rect::new(cx, cy, cx + 170, cy + 170));
    cell.add(Layer::Met1, Rect::new(cx - 30, cy - 30, cx + 200, cy + 200));
    cell.label(Layer::Met1, cx + 85, cy + 85, net);
}

/// Inner edge of a ring 1 um clear of a row's diffusion and gate contacts
fn around(diffusion: Rect) -> Rect {
    Rect::new(
        diffusion.x0 - 1000,
        diffusion.y0 - 1000,
        diffusion.x1 + 1000,
        diffusion.y1 + 1700,
    )
}

fn grow(rect: Rect, by: i64) -> Rect {
    Rect::new(rect.x0 - by, rect.y0 - by, rect.x1 + by, rect.y1 + by)
}

/// nfet row of XM1's two fingers between dummies, in a closed p-tap ring on VSS
fn nfet_cell(pieces: &[&str], gates: &[&str], ring_net: &str, gap: Option<i64>) -> Cell {
    let mut cell = Cell::default();
    let diffusion = row(&mut cell, false, pieces, gates, None);
    ring(&mut cell, around(diffusion), true, ring_net, gap);
    cell
}

fn clean_nfet() -> Cell {
    nfet_cell(&["S", "S", "D", "S", "S"], &["S", "G", "G", "S"], "VSS", None)
}

/// pfet pair XPA and XPB interleaved ABBA between dummies, in an n-tap ring on S inside an nwell
fn pair_cell(shift: Option<(usize, i64)>, p_tap: bool, well: bool) -> Cell {
    let mut cell = Cell::default();
    let pieces = ["DA", "DA", "S", "DB", "S", "DA", "DA"];
    let gates = ["DA", "INP", "INN", "INN", "INP", "DA"];
    let diffusion = row(&mut cell, true, &pieces, &gates, shift);
    let inner = around(diffusion);
    ring(&mut cell, inner, p_tap, "S", None);
    if well {
        cell.add(Layer::Nwell, grow(inner, RING_WIDTH + 330));
    }
    cell
}

fn check(name: &str, cell: &Cell, text: &str, pairs: &[(&str, &str)]) -> Report {
    let (top, netlist_name) = if text == ROW_NETLIST {
        ("row", "row.spice")
    } else {
        ("pair", "pair.spice")
    };
    let gds_path = write(&format!("{name}.gds"), vec![cell.gds(top)]);
    let spice = netlist(&format!("{name}_{netlist_name}"), text);
    let pairs: Vec<(String, String)> = pairs.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
    let report = check_file(&gds_path, top, &spice, &pairs).unwrap();
    print!("{}", report.text());
    report
}

fn has_failure(report: &Report, text: &str) -> bool {
    report.failures.iter().any(|f| f == text)
}

#[test]
fn closed_ring_passes() {
    println!("checking the clean nfet row");
    let report = check("clean", &clean_nfet(), ROW_NETLIST, &[]);
    assert!(report.passed());

    // Split the right side into two pieces that still touch
    println!("checking a ring whose side is drawn in two touching pieces");
    let touching = nfet_cell(&["S", "S", "D", "S", "S"], &["S", "G", "G", "S"], "VSS", Some(0));
    assert!(check("touching", &touching, ROW_NETLIST, &[]).passed());
}

#[test]
fn ring_with_a_gap_of_one_grid_step_fails() {
    println!("checking a ring with a 5 nm gap in its right side");
    let open = nfet_cell(&["S", "S", "D", "S", "S"], &["S", "G", "G", "S"], "VSS", Some(5));
    let report = check("gap", &open, ROW_NETLIST, &[]);
    assert!(has_failure(&report, "tap ring of XM1 is open"), "{}", report.text());
}

#[test]
fn ring_on_the_wrong_net_fails() {
    println!("checking a ring labelled VDD around a VSS-body row");
    let wrong = nfet_cell(&["S", "S", "D", "S", "S"], &["S", "G", "G", "S"], "VDD", None);
    let report = check("wrong_net", &wrong, ROW_NETLIST, &[]);
    assert!(
        has_failure(&report, "tap ring of XM1 is tied to VDD, not its body VSS"),
        "{}",
        report.text()
    );
}

#[test]
fn innermost_ring_counts_in_both_orders() {
    let diffusion = Rect::new(0, 0, 5 * (LENGTH + PIECE) - LENGTH, WIDTH);
    let inner = around(diffusion);
    let outer = grow(inner, RING_WIDTH + 1000);
    for (first, second, passes) in [("VSS", "SUB", true), ("SUB", "VSS", false)] {
        // Draw the two rings in either order, the inner one on `first`
        for inner_first in [true, false] {
            println!(
                "checking an inner ring on {first} in an outer ring on {second}, inner drawn first: {inner_first}"
            );
            let mut cell = Cell::default();
            row(
                &mut cell,
                false,
                &["S", "S", "D", "S", "S"],
                &["S", "G", "G", "S"],
                None,
            );
            if inner_first {
                ring(&mut cell, inner, true, first, None);
                ring(&mut cell, outer, true, second, None);
            } else {
                ring(&mut cell, outer, true, second, None);
                ring(&mut cell, inner, true, first, None);
            }
            let report = check("nested", &cell, ROW_NETLIST, &[]);
            assert_eq!(report.passed(), passes, "{}", report.text());
            if !passes {
                assert!(has_failure(&report, "tap ring of XM1 is tied to SUB, not its body VSS"));
            }
        }
    }
}

#[test]
fn missing_dummy_fails_on_either_end() {
    println!("checking a row without its left dummy");
    let left = nfet_cell(&["S", "D", "S", "S"], &["G", "G", "S"], "VSS", None);
    let report = check("no_left_dummy", &left, ROW_NETLIST, &[]);
    assert!(
        has_failure(&report, "strip at (0.000, 0.000) um has no dummy on its left end"),
        "{}",
        report.text()
    );
    assert!(!report.failures.iter().any(|f| f.contains("right end")));

    println!("checking a row without its right dummy");
    let right = nfet_cell(&["S", "S", "D", "S"], &["S", "G", "G"], "VSS", None);
    let report = check("no_right_dummy", &right, ROW_NETLIST, &[]);
    assert!(
        has_failure(&report, "strip at (0.000, 0.000) um has no dummy on its right end"),
        "{}",
        report.text()
    );
    assert!(!report.failures.iter().any(|f| f.contains("left end")));
}

#[test]
fn dummy_on_another_net_fails() {
    println!("checking a row whose right dummy's gate is on D");
    let cell = nfet_cell(&["S", "S", "D", "S", "S"], &["S", "G", "G", "D"], "VSS", None);
    let report = check("dummy_on_d", &cell, ROW_NETLIST, &[]);
    assert!(has_failure(
        &report,
        "strip at (0.000, 0.000) um has no dummy on its right end"
    ));
    assert!(has_failure(
        &report,
        "finger at (3.100, 0.000) um matches no nfet of the netlist with gate D and diffusions S and S"
    ));
}

#[test]
fn exact_pair_passes() {
    println!("checking the ABBA pair");
    let report = check("pair", &pair_cell(None, false, true), PAIR_NETLIST, &[("XPA", "XPB")]);
    assert!(report.passed());
    assert!(report.lines.iter().any(|l| l == "XPA and XPB: centroids meet"));
}

#[test]
fn pair_off_by_one_grid_step_fails_in_both_orders() {
    // Move one finger of XPA, then one of XPB, by one grid step
    for (finger, device, offset) in [(1, "XPA", "(-2.500, 0.000)"), (2, "XPB", "(2.500, 0.000)")] {
        println!("checking the pair with a finger of {device} moved by 5 nm");
        let cell = pair_cell(Some((finger, 5)), false, true);
        let report = check(&format!("pair_{device}"), &cell, PAIR_NETLIST, &[("XPA", "XPB")]);
        let expected = format!("XPA and XPB: centroids differ by {offset} nm");
        assert!(has_failure(&report, &expected), "{}", report.text());
    }
}

#[test]
fn pfet_outside_its_well_or_n_tap_fails() {
    println!("checking the pair without its nwell");
    let report = check("no_well", &pair_cell(None, false, false), PAIR_NETLIST, &[]);
    assert!(has_failure(&report, "XPA lies outside an nwell"), "{}", report.text());
    assert!(has_failure(&report, "n-tap ring of XPB lies outside an nwell"));

    println!("checking the pair in a p-tap ring");
    let report = check("p_tap", &pair_cell(None, true, true), PAIR_NETLIST, &[]);
    assert!(has_failure(&report, "XPA lies in no n-tap ring"), "{}", report.text());
}

#[test]
fn short_and_floating_cut_fail() {
    println!("checking a row whose drain is also labelled S");
    let mut cell = clean_nfet();
    cell.label(Layer::Li1, 2 * (LENGTH + PIECE) + 200, 500, "S");
    let report = check("short", &cell, ROW_NETLIST, &[]);
    assert!(has_failure(&report, "nets D and S are shorted"), "{}", report.text());

    println!("checking a via over nothing");
    let mut cell = clean_nfet();
    cell.add(Layer::Via1, Rect::new(20000, 20000, 20150, 20150));
    let report = check("floating_via", &cell, ROW_NETLIST, &[]);
    assert!(has_failure(&report, "via at (20.000, 20.000) um lands on no met2"));
    assert!(has_failure(&report, "via at (20.000, 20.000) um lands on no met1"));
}

#[test]
fn poly_that_does_not_cross_and_stray_label_fail() {
    println!("checking a poly that ends inside the diffusion");
    let mut cell = clean_nfet();
    cell.add(Layer::Poly, Rect::new(1000, 500, 1100, 1500));
    let report = check("half_gate", &cell, ROW_NETLIST, &[]);
    assert!(
        has_failure(
            &report,
            "gate at (1.000, 0.500) um has no source and drain on two opposite sides"
        ),
        "{}",
        report.text()
    );

    println!("checking a label over no li1");
    let mut cell = clean_nfet();
    cell.label(Layer::Li1, -5000, -5000, "D");
    let report = check("stray_label", &cell, ROW_NETLIST, &[]);
    assert!(has_failure(&report, "label D at (-5.000, -5.000) um lies on no li1"));
}

#[test]
fn unreadable_inputs_fail_with_an_error() {
    let good_gds = write("inputs.gds", vec![clean_nfet().gds("row")]);
    let good_netlist = netlist("inputs.spice", ROW_NETLIST);
    assert!(check_file(&good_gds, "row", &good_netlist, &[]).unwrap().passed());

    println!("checking a missing GDS");
    let error = check_file(&scratch("absent.gds"), "row", &good_netlist, &[]).unwrap_err();
    assert!(error.contains("cannot read"), "{error}");

    // Fill a file with bytes from a fixed linear congruential sequence
    println!("checking a GDS of random bytes");
    let mut state: u32 = 12345;
    let noise: Vec<u8> = (0..4096)
        .map(|_| {
            state = state.wrapping_mul(1_103_515_245).wrapping_add(12345);
            (state >> 16) as u8
        })
        .collect();
    let garbled = scratch("random.gds");
    std::fs::write(&garbled, &noise).unwrap();
    let error = check_file(&garbled, "row", &good_netlist, &[]).unwrap_err();
    println!("  {error}");

    println!("checking a GDS without the cell");
    let error = check_file(
        &good_gds,
        "other",
        &netlist("other.spice", &ROW_NETLIST.replace("row", "other")),
        &[],
    )
    .unwrap_err();
    assert!(error.contains("no cell named other"), "{error}");

    println!("checking a missing netlist");
    let error = check_file(&good_gds, "row", &scratch("absent.spice"), &[]).unwrap_err();
    assert!(error.contains("cannot read"), "{error}");

    println!("checking garbled netlists");
    let random_netlist = scratch("random.spice");
    std::fs::write(&random_netlist, &noise).unwrap();
    assert!(check_file(&good_gds, "row", &random_netlist, &[]).is_err());
    let cut = netlist("cut.spice", &ROW_NETLIST[..ROW_NETLIST.len() / 2]);
    let error = check_file(&good_gds, "row", &cut, &[]).unwrap_err();
    println!("  {error}");
    let wrong_cell = netlist("wrong_cell.spice", &ROW_NETLIST.replace("row", "elsewhere"));
    let error = check_file(&good_gds, "row", &wrong_cell, &[]).unwrap_err();
    assert!(error.contains("no subcircuit row"), "{error}");

    println!("checking a pair that names no device");
    let error = check_file(&good_gds, "row", &good_netlist, &[("XM1".into(), "XM9".into())]).unwrap_err();
    assert!(error.contains("XM9"), "{error}");
}

/// Place a point as a reference does: reflect about x, turn by quarter turns, then shift
fn placed(x: i64, y: i64, reflected: bool, quarters: i64, shift: (i64, i64)) -> (i64, i64) {
    let (mut px, mut py) = (x, if reflected { -y } else { y });
    for _ in 0..quarters {
        (px, py) = (-py, px);
    }
    (px + shift.0, py + shift.1)
}

/// Copy a fixture cell through the placement that a reference gives it
fn moved(cell: &Cell, reflected: bool, quarters: i64, shift: (i64, i64)) -> Cell {
    let mut out = Cell::default();
    for (layer, r) in &cell.boxes {
        let (x0, y0) = placed(r.x0, r.y0, reflected, quarters, shift);
        let (x1, y1) = placed(r.x1, r.y1, reflected, quarters, shift);
        out.add(*layer, Rect::new(x0, y0, x1, y1));
    }
    for (layer, x, y, text) in &cell.texts {
        let (px, py) = placed(*x, *y, reflected, quarters, shift);
        out.label(*layer, px, py, text);
    }
    out
}

fn strans(reflected: bool, quarters: i64) -> Option<GdsStrans> {
    Some(GdsStrans {
        reflected,
        angle: Some(90.0 * quarters as f64),
        ..Default::default()
    })
}

#[test]
fn hierarchy_reads_as_its_flat_copy() {
    let netlist_path = netlist("hierarchy.spice", ROW_NETLIST);
    for (name, core) in [
        ("clean", clean_nfet()),
        (
            "no_left_dummy",
            nfet_cell(&["S", "D", "S", "S"], &["G", "G", "S"], "VSS", None),
        ),
    ] {
        for (reflected, quarters) in [(true, 1), (false, 3), (true, 2)] {
            println!("checking the {name} row placed with reflection {reflected} and {quarters} quarter turns");
            let shift = (20000, 5000);
            let mut top = Cell::default();
            top.references.push(GdsElement::GdsStructRef(GdsStructRef {
                name: "core".into(),
                xy: GdsPoint::new(shift.0 as i32, shift.1 as i32),
                strans: strans(reflected, quarters),
                ..Default::default()
            }));
            let hierarchical = write("hierarchy.gds", vec![core.gds("core"), top.gds("row")]);
            let flat = write(
                "hierarchy_flat.gds",
                vec![moved(&core, reflected, quarters, shift).gds("row")],
            );
            let a = check_file(&hierarchical, "row", &netlist_path, &[]).unwrap();
            let b = check_file(&flat, "row", &netlist_path, &[]).unwrap();
            print!("{}", a.text());
            assert_eq!(a.lines[1..], b.lines[1..]);
            assert_eq!(a.failures, b.failures);
            assert_eq!(a.passed(), name == "clean");
        }
    }

    // Nest the row two levels deep, turned in the middle cell and reflected at the top
    println!("checking the row placed through a middle cell");
    let core = clean_nfet();
    let mut middle = Cell::default();
    middle.references.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "core".into(),
        xy: GdsPoint::new(3000, -2000),
        strans: strans(false, 1),
        ..Default::default()
    }));
    let mut top = Cell::default();
    top.references.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "middle".into(),
        xy: GdsPoint::new(-7000, 11000),
        strans: strans(true, 0),
        ..Default::default()
    }));
    let hierarchical = write(
        "nested_hierarchy.gds",
        vec![core.gds("core"), middle.gds("middle"), top.gds("row")],
    );
    let twice = moved(&moved(&core, false, 1, (3000, -2000)), true, 0, (-7000, 11000));
    let flat = write("nested_hierarchy_flat.gds", vec![twice.gds("row")]);
    let a = check_file(&hierarchical, "row", &netlist_path, &[]).unwrap();
    let b = check_file(&flat, "row", &netlist_path, &[]).unwrap();
    print!("{}", a.text());
    assert_eq!(a.lines[1..], b.lines[1..]);
    assert!(a.passed());

    // Place two copies by an array of two columns 30 um apart
    println!("checking two rows placed by an array");
    let core = clean_nfet();
    let mut top = Cell::default();
    top.references.push(GdsElement::GdsArrayRef(GdsArrayRef {
        name: "core".into(),
        xy: [GdsPoint::new(0, 0), GdsPoint::new(60000, 0), GdsPoint::new(0, 10000)],
        cols: 2,
        rows: 1,
        strans: strans(true, 0),
        ..Default::default()
    }));
    let hierarchical = write("array.gds", vec![core.gds("core"), top.gds("row")]);
    let mut copies = moved(&core, true, 0, (0, 0));
    let second = moved(&core, true, 0, (30000, 0));
    copies.boxes.extend(second.boxes);
    copies.texts.extend(second.texts);
    let flat = write("array_flat.gds", vec![copies.gds("row")]);
    let double = ROW_NETLIST.replace("m=2", "m=4");
    let netlist_path = netlist("array.spice", &double);
    let a = check_file(&hierarchical, "row", &netlist_path, &[]).unwrap();
    let b = check_file(&flat, "row", &netlist_path, &[]).unwrap();
    print!("{}", a.text());
    assert_eq!(a.lines[1..], b.lines[1..]);
    assert!(a.passed());
}

#[test]
fn unsupported_placements_are_refused() {
    let netlist_path = netlist("refused.spice", ROW_NETLIST);
    for (what, transform) in [
        (
            "magnification 2",
            GdsStrans {
                mag: Some(2.0),
                ..Default::default()
            },
        ),
        (
            "45 degrees",
            GdsStrans {
                angle: Some(45.0),
                ..Default::default()
            },
        ),
    ] {
        println!("checking a reference at {what}");
        let mut top = Cell::default();
        top.references.push(GdsElement::GdsStructRef(GdsStructRef {
            name: "core".into(),
            xy: GdsPoint::new(0, 0),
            strans: Some(transform),
            ..Default::default()
        }));
        let path = write("refused.gds", vec![clean_nfet().gds("core"), top.gds("row")]);
        let error = check_file(&path, "row", &netlist_path, &[]).unwrap_err();
        assert!(error.contains("refused") || error.contains("90-degree"), "{error}");
    }

    // Keep the flat reader refusing every reference
    println!("checking that the flat reader refuses references");
    let mut top = Cell::default();
    top.references.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "core".into(),
        xy: GdsPoint::new(0, 0),
        ..Default::default()
    }));
    let path = write("flat_only.gds", vec![clean_nfet().gds("core"), top.gds("row")]);
    assert!(gds::read(&path, "row").unwrap_err().contains("flat cell only"));
}

#[test]
fn large_cell_traces_quickly() {
    // Draw 64 rings of 150-finger rows, about 50,000 rectangles
    let mut cell = Cell::default();
    let gates: Vec<&str> = std::iter::once("S")
        .chain(std::iter::repeat_n("G", 148))
        .chain(std::iter::once("S"))
        .collect();
    let mut pieces = vec!["S", "S"];
    for k in 0..148 {
        pieces.push(if k % 2 == 0 { "D" } else { "S" });
    }
    pieces.push("S");
    for k in 0..64 {
        let mut group = Cell::default();
        let diffusion = row(&mut group, false, &pieces, &gates, None);
        ring(&mut group, around(diffusion), true, "VSS", None);
        let group = moved(&group, false, 0, (0, k * 6000));
        cell.boxes.extend(group.boxes);
        cell.texts.extend(group.texts);
    }
    println!("drawn {} rectangles and {} labels", cell.boxes.len(), cell.texts.len());
    let path = write("large.gds", vec![cell.gds("row")]);
    let netlist = flatten(&ROW_NETLIST.replace("m=2", "m=9472"), "row").unwrap();
    let start = Instant::now();
    let layout = gds::read_flattened(&path, "row").unwrap();
    let read = start.elapsed().as_secs_f64();
    let report = check_cell(&layout, &netlist, &[]).unwrap();
    let seconds = start.elapsed().as_secs_f64();
    println!("read in {read:.3} s, read and checked in {seconds:.3} s");
    assert!(report.passed(), "{}", report.text());
    assert!(seconds < 1.0, "the read and the check took {seconds:.3} s");
}
