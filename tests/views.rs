//! Placement, design input and view tests

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStruct, GdsStructRef, GdsUnits};
use std::path::{Path, PathBuf};
use suitra::design::Design;
use suitra::layout::cap_array::{self, Group, Placement, CELL_NAME, PORTS};
use suitra::layout::geom::Rect;
use suitra::layout::{gds, lef};
use suitra::netlist;

fn design() -> Design {
    Design::load(Path::new("design/mx2_stage.toml")).expect("design input")
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("views");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

fn with_design(edit: impl Fn(&mut toml::Table)) -> Result<Design, String> {
    let text = std::fs::read_to_string("design/mx2_stage.toml").unwrap();
    let mut table: toml::Table = text.parse().unwrap();
    edit(&mut table);
    Design::parse(&toml::to_string(&table).unwrap())
}

fn set(table: &mut toml::Table, section: &str, key: &str, value: toml::Value) {
    table
        .get_mut(section)
        .unwrap()
        .as_table_mut()
        .unwrap()
        .insert(key.into(), value);
}

#[test]
fn placement_counts_follow_the_design() {
    let design = design();
    let placement = Placement::new(&design).unwrap();
    let caps = &design.capacitors;
    assert_eq!((placement.columns, placement.rows), (14, 12));
    for (group, units) in [
        (Group::C1P, caps.c1_units),
        (Group::C2P, caps.c2_units),
        (Group::C3P, caps.c3_units),
        (Group::C1N, caps.c1_units),
        (Group::C2N, caps.c2_units),
        (Group::C3N, caps.c3_units),
    ] {
        assert_eq!(placement.count(group), units as usize, "{}", group.name());
    }
    assert_eq!(placement.count(Group::Dummy), 14 * 12 - 114);
}

#[test]
fn placement_is_point_symmetric() {
    let placement = Placement::new(&design()).unwrap();
    let (columns, rows) = (placement.columns, placement.rows);
    for row in 0..rows {
        for column in 0..columns {
            let group = placement.cells[row][column];
            let image = placement.cells[rows - 1 - row][columns - 1 - column];
            match group {
                Group::C3P => assert_eq!(image, Group::C3N),
                Group::C3N => assert_eq!(image, Group::C3P),
                _ => assert_eq!(image, group, "column {column} row {row}"),
            }
        }
    }

    // Check C3P and C3N on the diagonal of the central block
    assert_eq!(placement.cells[6][6], Group::C3P);
    assert_eq!(placement.cells[5][7], Group::C3N);
}

#[test]
fn placement_refuses_impossible_inputs() {
    let odd = with_design(|t| set(t, "cap_array", "core_columns", 11.into())).unwrap();
    assert!(Placement::new(&odd).unwrap_err().contains("even number"));

    let odd_c1 = with_design(|t| set(t, "capacitors", "c1_units", 27.into())).unwrap();
    assert!(Placement::new(&odd_c1).unwrap_err().contains("must be even"));

    let crowded = with_design(|t| set(t, "capacitors", "c2_units", 32.into())).unwrap();
    assert!(Placement::new(&crowded).unwrap_err().contains("do not fit"));

    let two_c3 = with_design(|t| set(t, "capacitors", "c3_units", 2.into())).unwrap();
    assert!(Placement::new(&two_c3).unwrap_err().contains("one unit per side"));
}

#[test]
fn design_input_refuses_bad_text() {
    assert!(with_design(|t| set(t, "stage", "clock_ghz", 5.into()))
        .unwrap_err()
        .contains("unknown field"));
    assert!(with_design(|t| {
        t.get_mut("capacitors")
            .unwrap()
            .as_table_mut()
            .unwrap()
            .remove("unit_width_um");
    })
    .unwrap_err()
    .contains("missing field"));
    assert!(with_design(|t| set(t, "capacitors", "unit_length_um", (-5.0).into()))
        .unwrap_err()
        .contains("positive"));
    assert!(Design::parse("[stage\nclock_mhz = 5").is_err());
    assert!(Design::load(Path::new("design/absent.toml"))
        .unwrap_err()
        .contains("cannot read"));
}

#[test]
fn two_builds_are_byte_identical() {
    let design = design();
    let placement = Placement::new(&design).unwrap();
    let first = scratch("first.gds");
    let second = scratch("second.gds");
    gds::write(&cap_array::draw(&design, &placement).unwrap(), &first).unwrap();
    gds::write(&cap_array::draw(&design, &placement).unwrap(), &second).unwrap();
    assert_eq!(std::fs::read(first).unwrap(), std::fs::read(second).unwrap());
}

#[test]
fn gds_reader_refuses_what_the_check_cannot_read() {
    let write = |name: &str, elems: Vec<GdsElement>| {
        let mut cell = GdsStruct::new(CELL_NAME);
        cell.elems = elems;
        let mut lib = GdsLibrary::new("test");
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.structs.push(cell);
        let path = scratch(name);
        lib.save(&path).unwrap();
        path
    };
    let triangle = GdsElement::GdsBoundary(GdsBoundary {
        layer: 70,
        datatype: 20,
        xy: GdsPoint::vec(&[(0, 0), (1000, 0), (0, 1000), (0, 0)]),
        ..Default::default()
    });
    let path = GdsElement::GdsPath(GdsPath {
        layer: 70,
        datatype: 20,
        xy: GdsPoint::vec(&[(0, 0), (1000, 0)]),
        ..Default::default()
    });
    let instance = GdsElement::GdsStructRef(GdsStructRef {
        name: "unit".into(),
        xy: GdsPoint::new(0, 0),
        ..Default::default()
    });

    assert!(gds::read(&write("triangle.gds", vec![triangle]), CELL_NAME)
        .unwrap_err()
        .contains("not a rectangle"));
    assert!(gds::read(&write("path.gds", vec![path]), CELL_NAME)
        .unwrap_err()
        .contains("path"));
    assert!(gds::read(&write("instance.gds", vec![instance]), CELL_NAME)
        .unwrap_err()
        .contains("cell instances"));
    assert!(gds::read(&write("other.gds", vec![]), "no_such_cell")
        .unwrap_err()
        .contains("no cell named"));
}

#[test]
fn gds_round_trip_keeps_every_shape() {
    let design = design();
    let drawing = cap_array::draw(&design, &Placement::new(&design).unwrap()).unwrap();
    let path = scratch("round.gds");
    gds::write(&drawing, &path).unwrap();
    let cell = gds::read(&path, CELL_NAME).unwrap();
    assert_eq!(cell.shapes.len(), drawing.shapes.len());
    assert_eq!(cell.labels.len(), PORTS.len());
}

#[test]
fn subtract_leaves_only_the_outside() {
    let rect = Rect::new(0, 0, 100, 100);
    assert_eq!(lef::subtract(&rect, &Rect::new(200, 200, 300, 300)), vec![rect]);
    assert!(lef::subtract(&rect, &Rect::new(-10, -10, 110, 110)).is_empty());
    let pieces = lef::subtract(&rect, &Rect::new(40, 40, 60, 60));
    assert_eq!(pieces.len(), 4);
    let area: i64 = pieces.iter().map(|r| r.width() * r.height()).sum();
    assert_eq!(area, 100 * 100 - 20 * 20);
    for (i, a) in pieces.iter().enumerate() {
        for b in &pieces[i + 1..] {
            assert!(!a.overlaps(b));
        }
    }
}

#[test]
fn lef_names_every_port() {
    let design = design();
    let drawing = cap_array::draw(&design, &Placement::new(&design).unwrap()).unwrap();
    let text = lef::library(&drawing, &PORTS).unwrap().to_string().unwrap();
    for port in PORTS {
        assert!(text.contains(&format!("PIN {port}")), "{port}");
    }
    assert!(lef::library(&drawing, &["NOPIN"]).unwrap_err().contains("no pin shape"));
}

#[test]
fn netlist_multipliers_match_the_placement() {
    let design = design();
    let placement = Placement::new(&design).unwrap();
    let text = netlist::cap_array(&design, &placement, "design/mx2_stage.toml");
    assert!(text.starts_with("** suitra generated this netlist"));
    assert!(text.contains("XC1P SUMP B1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=28 m=28"));
    assert!(text.contains("XC3N SUMN B3N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1"));
    assert!(text.contains("XCD VSS VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=54 m=54"));
}
