//! Cell routing and floorplan tests

use std::collections::BTreeMap;
use suitra::layout::device::{self, GroupPlan, Mim, Mos, Routing, RowPlan, Side, Spine, Stub};
use suitra::layout::route::{self, Band, CellPlan};
use suitra::layout::{device_check, gds, opamp};

const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";

fn mos(line: &str) -> Mos {
    Mos::parse(line).unwrap()
}

fn stub(net: &str, x: i64) -> Stub {
    Stub {
        net: net.into(),
        x,
        bottom: 0,
    }
}

#[test]
fn a_chain_item_draws_part_of_a_device_and_no_more_than_it_has() {
    let devices = [mos(&format!("XA D G S VSS {NFET} L=0.5 W=2 m=4"))];
    let nets = device::row_nets(&RowPlan::Chain(vec!["XA:2".into()]), &devices).unwrap();
    println!("XA:2 gives {:?}", nets.strips);
    assert_eq!(nets.fingers.len(), 4);
    for (item, expected) in [
        ("XA:5", "asks for 5 of the 4"),
        ("XA:0", "asks for 0"),
        ("XA:two", "no whole count"),
        ("XB:1", "does not hold"),
    ] {
        let error = device::row_nets(&RowPlan::Chain(vec![item.into()]), &devices).unwrap_err();
        println!("{item}: {error}");
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn the_first_device_of_a_chain_turns_to_meet_the_next() {
    let devices = [
        mos(&format!("XA X G V VSS {NFET} L=0.5 W=2 m=3")),
        mos(&format!("XB Y G V VSS {NFET} L=0.5 W=2 m=1")),
    ];
    let nets = device::row_nets(&RowPlan::Chain(vec!["XA".into(), "XB".into()]), &devices).unwrap();
    println!("strips {:?}", nets.strips);
    assert_eq!(nets.strips, ["X", "X", "V", "X", "V", "Y", "Y"]);

    // Both orders of a two-device chain that meet on their sources
    let nets = device::row_nets(&RowPlan::Chain(vec!["XB".into(), "XA".into()]), &devices).unwrap();
    println!("strips {:?}", nets.strips);
    assert_eq!(nets.strips, ["Y", "Y", "V", "X", "V", "X", "X"]);
}

#[test]
fn every_finger_of_every_device_must_be_drawn_once() {
    let devices = [mos(&format!("XA D G S VSS {NFET} L=0.5 W=2 m=4"))];
    let plan = |items: &[&str]| {
        vec![GroupPlan {
            body: "VSS".into(),
            rows: items
                .iter()
                .map(|i| vec![RowPlan::Chain(vec![i.to_string()])])
                .collect(),
        }]
    };
    assert!(device::check_placed("cell", &plan(&["XA:2", "XA:2"]), &devices).is_ok());
    for (items, expected) in [
        (vec!["XA:3"], "has 4 fingers, but the rows draw 3"),
        (vec!["XA:3", "XA:2"], "has 4 fingers, but the rows draw 5"),
        (vec![], "in no row"),
    ] {
        let error = device::check_placed("cell", &plan(&items), &devices).unwrap_err();
        println!("{items:?}: {error}");
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn tracks_are_shared_by_the_left_edge_method() {
    let routing = Routing::default();

    // Two nets apart share a track, and two that overlap do not, in either order
    let apart = [stub("A", 0), stub("A", 1000), stub("B", 3000), stub("B", 4000)];
    let tracks = device::assign_tracks(&apart, &routing, "VSS");
    println!("apart: {tracks:?}");
    assert_eq!(tracks["A"], tracks["B"]);
    for order in [["A", "B"], ["B", "A"]] {
        let over = [
            stub(order[0], 0),
            stub(order[0], 3000),
            stub(order[1], 1000),
            stub(order[1], 4000),
        ];
        let tracks = device::assign_tracks(&over, &routing, "VSS");
        println!("overlapping {order:?}: {tracks:?}");
        assert_ne!(tracks["A"], tracks["B"]);
    }

    // Just past the end gap the nets share a track, and at one grid step less they do not
    let reach = 75 + 85;
    for (gap, shared) in [(400, true), (395, false)] {
        let x = 1000 + 2 * reach + gap;
        let near = [stub("A", 0), stub("A", 1000), stub("B", x), stub("B", x + 1000)];
        let tracks = device::assign_tracks(&near, &routing, "VSS");
        println!("end gap {gap} nm: {tracks:?}");
        assert_eq!(tracks["A"] == tracks["B"], shared);
    }

    // A net whose spine lies in the left margin takes its track to the left edge
    let mut margin = Routing::default();
    margin.spines.insert("B".into(), Spine::Margin(Side::Left));
    let tracks = device::assign_tracks(&apart, &margin, "VSS");
    println!("B to the left margin: {tracks:?}");
    assert_ne!(tracks["A"], tracks["B"]);
}

#[test]
fn a_mirror_pair_on_either_side_shares_one_track() {
    let mut routing = Routing::default();
    routing.spines.insert("P".into(), Spine::Margin(Side::Left));
    routing.spines.insert("N".into(), Spine::Margin(Side::Right));
    routing.mirror.insert("P".into(), "N".into());
    routing.mirror.insert("N".into(), "P".into());
    let stubs = [
        stub("P", -3000),
        stub("P", -2000),
        stub("C", -2500),
        stub("C", 2500),
        stub("N", 2000),
        stub("N", 3000),
    ];
    let tracks = device::assign_tracks(&stubs, &routing, "VSS");
    println!("{tracks:?}");
    assert_eq!(tracks["P"], tracks["N"]);
    assert_ne!(tracks["P"], tracks["C"]);
}

#[test]
fn flattening_maps_ports_and_refuses_nets_that_would_join() {
    let sub = format!(".subckt inner A B\nXM A G B VSS {NFET} L=0.5 W=2 m=1\nXC G B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2\n.ends\n");
    let text = format!("{sub}.subckt top P Q VSS\nX1 P Q inner\n.ends\n");
    let flat = device::flatten(&text, "top").unwrap();
    println!("{flat:?}");
    assert_eq!(flat.ports, ["P", "Q", "VSS"]);
    assert_eq!(
        (flat.transistors[0].drain.as_str(), flat.transistors[0].gate.as_str()),
        ("P", "G")
    );
    assert_eq!(flat.mims[0].units, 2);
    assert_eq!((flat.mims[0].top.as_str(), flat.mims[0].bottom.as_str()), ("G", "Q"));

    // Two instances of one subcircuit repeat its devices, and two subcircuits with one inner net name would join it
    let twice = format!("{sub}.subckt top P Q R VSS\nX1 P Q inner\nX2 Q R inner\n.ends\n");
    let other = format!(".subckt other A B\nXN A G B VSS {NFET} L=0.5 W=2 m=1\n.ends\n");
    let both = format!("{sub}{other}.subckt top P Q R VSS\nX1 P Q inner\nX2 Q R other\n.ends\n");
    for (text, expected) in [
        (twice, "named twice"),
        (both, "flattening would join"),
        (format!("{sub}.subckt top P\nX1 P inner\n.ends\n"), "gives 1 nets to inner"),
        (format!("{sub}.subckt top P Q\nX1 P Q other\n.ends\n"), "does not define"),
        (format!("{sub}.subckt top P Q\nX1 P Q inner\n"), "no .ends"),
        (sub.clone(), "no subcircuit top"),
    ] {
        let error = device::flatten(&text, "top").unwrap_err();
        println!("refused: {error}");
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn a_mim_line_gives_its_units_and_refuses_garbled_counts() {
    let mim = Mim::parse("XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=23 m=23").unwrap();
    assert_eq!((mim.width, mim.length, mim.units), (5000, 5000, 23));
    for (line, expected) in [
        ("XC A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=3", "MF and m differ"),
        ("XC A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=0", "m = 0"),
        ("XC A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=x", "not a whole count"),
        ("XC A B sky130_fd_pr__cap_mim_m3_1 L=5 m=1", "no w"),
        ("XC A B nokit_cap W=5 L=5 m=1", "not a MIM instance"),
    ] {
        let error = Mim::parse(line).unwrap_err();
        println!("refused `{line}`: {error}");
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn a_track_may_not_cross_another_group_to_its_spine() {
    // Y sits in three nfet rows and one pfet row, so its spine lies over the nfet group beside the pfets
    let text = format!(
        ".subckt cell Y G1 G2 VDD VSS\n\
         XA Y G1 VSS VSS {NFET} L=0.5 W=2 m=3\n\
         XB Y G2 VDD VDD {PFET} L=0.5 W=2 m=1\n\
         .ends\n"
    );
    let nfets = GroupPlan {
        body: "VSS".into(),
        rows: (0..3).map(|_| vec![RowPlan::Chain(vec!["XA:1".into()])]).collect(),
    };
    let pfets = GroupPlan {
        body: "VDD".into(),
        rows: vec![vec![RowPlan::Chain(vec!["XB".into()])]],
    };
    let side_by_side = CellPlan {
        bands: vec![Band {
            groups: vec![nfets.clone(), pfets.clone()],
            centred: 0,
        }],
        ..CellPlan::default()
    };
    let error = route::draw_cell(&text, "cell", &side_by_side).unwrap_err();
    println!("side by side: {error}");
    assert!(error.contains("would cross group"), "{error}");

    // Stacked, the same groups route
    let stacked = CellPlan {
        bands: vec![Band::one(nfets), Band::one(pfets)],
        ..CellPlan::default()
    };
    let drawing = route::draw_cell(&text, "cell", &stacked).unwrap();
    let pins: Vec<&str> = drawing.pins.iter().map(|p| p.name.as_str()).collect();
    println!("stacked: pins {pins:?}");
    assert_eq!(pins.len(), 5);
}

#[test]
fn the_op_amp_is_drawn_whole_with_mirrored_spines_and_passes_the_layout_check() {
    let netlist = std::fs::read_to_string("views/mx2_opamp.spice").unwrap();
    let drawing = route::draw_cell(&netlist, opamp::CELL_NAME, &opamp::plan()).unwrap();
    let pins: BTreeMap<&str, _> = drawing.pins.iter().map(|p| (p.name.as_str(), p.rect)).collect();
    println!(
        "mx2_opamp: {} x {} nm, pins {:?}",
        drawing.extent.width(),
        drawing.extent.height(),
        pins.keys()
    );
    assert_eq!(pins.len(), 11);

    // Mirror pairs of ports meet on one axis with equal spines
    let axis = |a: &str, b: &str| pins[a].x0 + pins[b].x1;
    assert_eq!(axis("INP", "INN"), axis("OUTP", "OUTN"));
    let spine = |net: &str| {
        drawing
            .shapes
            .iter()
            .filter(|s| s.layer == suitra::layout::kit::Layer::Met3 && s.rect.contains(&pins[net]))
            .map(|s| s.rect.height())
            .max()
            .unwrap()
    };
    for (p, n) in [("INP", "INN"), ("OUTP", "OUTN")] {
        println!("{p} spine {} nm, {n} spine {} nm", spine(p), spine(n));
        assert_eq!(spine(p), spine(n));
    }

    // Read the written GDS back through the layout check
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("route");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("mx2_opamp.gds");
    gds::write(&drawing, &path).unwrap();
    let netlist_path = dir.join("mx2_opamp.spice");
    std::fs::write(&netlist_path, &netlist).unwrap();
    let pairs: Vec<(String, String)> = opamp::PAIRS.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
    let report = device_check::check_file(&path, opamp::CELL_NAME, &netlist_path, &pairs).unwrap();
    println!("{}", report.text());
    assert!(report.passed());
}

#[test]
fn mim_blocks_must_place_every_capacitor_once_as_fitting_mirror_pairs() {
    let text = format!(
        ".subckt cell A B C D VSS\n\
         XM A A VSS VSS {NFET} L=0.5 W=2 m=1\n\
         XCL A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4\n\
         XCR C D sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4\n\
         XCO C D sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=3 m=3\n\
         .ends\n"
    );
    let group = GroupPlan {
        body: "VSS".into(),
        rows: vec![vec![RowPlan::Chain(vec!["XM".into()])]],
    };
    let plan = |pairs: Vec<(&str, &str, usize, usize)>| CellPlan {
        bands: vec![Band::one(group.clone())],
        mims: pairs
            .into_iter()
            .map(|(left, right, columns, rows)| route::MimPair {
                left: left.into(),
                right: right.into(),
                columns,
                rows,
            })
            .collect(),
        mirror: Vec::new(),
    };
    for (pairs, expected) in [
        (vec![("XCL", "XCR", 2, 2)], "XCO is in no MIM block"),
        (vec![("XCL", "XCR", 2, 2), ("XCL", "XCO", 2, 2)], "differ in size or units"),
        (vec![("XCL", "XCR", 3, 1), ("XCO", "XCO", 3, 1)], "more than its 3 by 1 block"),
        (vec![("XCL", "XCR", 2, 2), ("XCO", "XCX", 2, 2)], "does not hold"),
        (vec![("XCL", "XCR", 2, 2), ("XCR", "XCL", 2, 2), ("XCO", "XCO", 3, 1)], "placed 2 times"),
    ] {
        let error = route::draw_cell(&text, "cell", &plan(pairs)).unwrap_err();
        println!("refused: {error}");
        assert!(error.contains(expected), "{error}");
    }
}
