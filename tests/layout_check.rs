//! Capacitor array layout check tests

use std::path::{Path, PathBuf};
use suitra::design::Design;
use suitra::layout::cap_array::{self, Group, Placement, CELL_NAME};
use suitra::layout::check::{self, check_units, Report, Unit};
use suitra::layout::gds::{self, FlatCell};

fn design() -> Design {
    Design::load(Path::new("design/mx2_stage.toml")).expect("design input")
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("layout_check");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

/// Build the array and write its GDS to a scratch file
fn built_gds(name: &str) -> PathBuf {
    let design = design();
    let placement = Placement::new(&design).unwrap();
    let drawing = cap_array::draw(&design, &placement).unwrap();
    let path = scratch(name);
    gds::write(&drawing, &path).unwrap();
    path
}

fn built_units(name: &str) -> Vec<Unit> {
    let cell = gds::read(&built_gds(&format!("{name}.gds")), CELL_NAME).unwrap();
    check::units(&cell).unwrap()
}

/// Index of the unit at a grid cell of the built array
fn at(units: &[Unit], column: usize, row: usize) -> usize {
    let mut xs: Vec<i64> = units.iter().map(|u| u.rect.x0).collect();
    let mut ys: Vec<i64> = units.iter().map(|u| u.rect.y0).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    units
        .iter()
        .position(|u| u.rect.x0 == xs[column] && u.rect.y0 == ys[row])
        .expect("unit at cell")
}

fn set_group(unit: &mut Unit, group: Group) {
    unit.top = group.top_net().to_string();
    unit.bottom = group.bottom_net().to_string();
}

fn group_of(unit: &Unit) -> Group {
    Group::from_nets(&unit.top, &unit.bottom).unwrap()
}

fn swap(units: &mut [Unit], a: (usize, usize), b: (usize, usize)) {
    let (i, j) = (at(units, a.0, a.1), at(units, b.0, b.1));
    let (gi, gj) = (group_of(&units[i]), group_of(&units[j]));
    set_group(&mut units[i], gj);
    set_group(&mut units[j], gi);
}

fn has_failure(report: &Report, text: &str) -> bool {
    report.failures.iter().any(|f| f.contains(text))
}

#[test]
fn clean_layout_passes() {
    println!("checking the built array");
    let report = check::check_file(&built_gds("clean.gds"), &design()).unwrap();
    print!("{}", report.text());
    assert!(report.passed());
}

#[test]
fn missing_gds_fails() {
    let error = check::check_file(&scratch("absent.gds"), &design()).unwrap_err();
    assert!(error.contains("cannot read"), "{error}");
}

#[test]
fn garbled_gds_fails() {
    let bytes = std::fs::read(built_gds("whole.gds")).unwrap();

    // Cut the stream in half
    let cut = scratch("cut.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    assert!(check::check_file(&cut, &design()).is_err());

    // Overwrite records in the middle with noise
    let mut noisy = bytes.clone();
    let middle = noisy.len() / 2;
    for (k, byte) in noisy[middle..middle + 64].iter_mut().enumerate() {
        *byte = (k as u8).wrapping_mul(37).wrapping_add(11);
    }
    let noise = scratch("noise.gds");
    std::fs::write(&noise, &noisy).unwrap();
    assert!(check::check_file(&noise, &design()).is_err());

    // Read a text file as GDS
    let text = scratch("text.gds");
    std::fs::write(&text, "not a layout\n").unwrap();
    assert!(check::check_file(&text, &design()).is_err());
}

#[test]
fn missing_ring_dummy_fails() {
    let mut units = built_units("missing_ring_dummy_fails");
    let gone = at(&units, 0, 3);
    units.remove(gone);
    let report = check_units(&units, &design());
    assert!(
        has_failure(&report, "dummy ring: no unit at column 0 row 3"),
        "{}",
        report.text()
    );
}

#[test]
fn ring_dummy_on_a_signal_net_fails() {
    let mut units = built_units("ring_dummy_on_a_signal_net_fails");

    // Tie one ring dummy's bottom plate to B1P
    let i = at(&units, 5, 0);
    units[i].bottom = "B1P".into();
    let report = check_units(&units, &design());
    assert!(has_failure(&report, "joins VSS and B1P"), "{}", report.text());

    // Put a whole C1P unit in the ring
    let mut units = built_units("ring_dummy_on_a_signal_net_fails_whole");
    let i = at(&units, 13, 6);
    set_group(&mut units[i], Group::C1P);
    let report = check_units(&units, &design());
    assert!(has_failure(&report, "column 13 row 6 holds C1P"), "{}", report.text());
}

#[test]
fn moved_c1_unit_fails() {
    let mut units = built_units("moved_c1_unit_fails");

    // Move one C1P unit two columns, the smallest move to a C2P cell in its row
    assert_eq!(group_of(&units[at(&units, 1, 3)]), Group::C1P);
    assert_eq!(group_of(&units[at(&units, 3, 3)]), Group::C2P);
    swap(&mut units, (1, 3), (3, 3));
    let report = check_units(&units, &design());
    assert!(has_failure(&report, "C1P: centroid lies"), "{}", report.text());
    assert!(has_failure(&report, "C2P: centroid lies"), "{}", report.text());

    // Compare the reported offset with two pitches over 28 units
    let pitch = units[at(&units, 1, 0)].rect.x0 - units[at(&units, 0, 0)].rect.x0;
    let expected = 2.0 * pitch as f64 / 28.0;
    let line = report.lines.iter().find(|l| l.starts_with("C1P:")).unwrap();
    assert!(
        line.contains(&format!("centroid offset ({expected:.1}, 0.0) nm")),
        "{line} against {expected:.1}"
    );
}

#[test]
fn moved_c1_pair_keeps_its_centroid() {
    let mut units = built_units("moved_c1_pair_keeps_its_centroid");

    // Trade a C1P point pair for a C2P point pair, which keeps both centroids
    swap(&mut units, (1, 3), (3, 3));
    swap(&mut units, (12, 8), (10, 8));
    let report = check_units(&units, &design());
    assert!(report.passed(), "{}", report.text());
}

#[test]
fn c3_pair_on_one_side_fails() {
    let mut units = built_units("c3_pair_on_one_side_fails");

    // Move C3N up beside C3P, so both sit in the upper half
    assert_eq!(group_of(&units[at(&units, 6, 6)]), Group::C3P);
    assert_eq!(group_of(&units[at(&units, 7, 5)]), Group::C3N);
    swap(&mut units, (7, 5), (7, 6));
    let report = check_units(&units, &design());
    assert!(
        has_failure(&report, "C3P and C3N: joint centroid lies"),
        "{}",
        report.text()
    );
    assert!(!has_failure(&report, "not on a central cell"), "{}", report.text());
}

#[test]
fn c3_pair_off_the_central_cells_fails() {
    let mut units = built_units("c3_pair_off_the_central_cells_fails");

    // Move C3P left and C3N right, keeping their joint centroid
    swap(&mut units, (6, 6), (5, 6));
    swap(&mut units, (7, 5), (8, 5));
    let report = check_units(&units, &design());
    assert!(!has_failure(&report, "joint centroid lies"), "{}", report.text());
    assert!(
        has_failure(&report, "C3P: unit at column 5 row 6 is not on a central cell"),
        "{}",
        report.text()
    );
    assert!(
        has_failure(&report, "C3N: unit at column 8 row 5 is not on a central cell"),
        "{}",
        report.text()
    );
}

#[test]
fn unit_off_the_grid_fails() {
    let mut units = built_units("unit_off_the_grid_fails");

    // Shift one unit by one grid step of the kit
    let i = at(&units, 4, 4);
    units[i].rect = units[i].rect.translate(5, 0);
    let report = check_units(&units, &design());
    assert!(has_failure(&report, "do not lie on one grid"), "{}", report.text());
}

#[test]
fn grid_that_differs_from_the_design_fails() {
    let mut narrow = design();
    narrow.cap_array.core_columns = 10;
    let report = check_units(&built_units("grid_that_differs_from_the_design_fails"), &narrow);
    assert!(
        has_failure(&report, "grid is 14 x 12 units, not the 12 x 12"),
        "{}",
        report.text()
    );
}

#[test]
fn tracing_refuses_broken_connections() {
    let clean = gds::read(&built_gds("trace.gds"), CELL_NAME).unwrap();

    // Move a label off its metal
    let mut cell: FlatCell = clean.clone();
    cell.labels[0].1 = -100_000;
    let error = check::units(&cell).unwrap_err();
    assert!(error.contains("lies on no"), "{error}");

    // Put a second name on the SUMP net
    let mut cell = clean.clone();
    let sump = cell.labels.iter().find(|l| l.3 == "SUMP").unwrap().clone();
    cell.labels.push((sump.0, sump.1, sump.2, "SUMN".into()));
    let error = check::units(&cell).unwrap_err();
    assert!(error.contains("shorted"), "{error}");

    // Leave a via hanging
    let mut cell = clean.clone();
    let via = cell
        .shapes
        .iter()
        .position(|s| s.layer == suitra::layout::kit::Layer::Via2)
        .unwrap();
    cell.shapes[via].rect = cell.shapes[via].rect.translate(-1_000_000, 0);
    let error = check::units(&cell).unwrap_err();
    assert!(error.contains("lands on no"), "{error}");

    // Take away every top plate
    let mut cell = clean;
    cell.shapes.retain(|s| s.layer != suitra::layout::kit::Layer::Capm);
    assert!(check::units(&cell).is_err());
}
