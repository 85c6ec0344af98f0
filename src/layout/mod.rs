//! Layout views

pub mod cap_array;
pub mod check;
pub mod device;
pub mod device_check;
pub mod drawing;
pub mod gds;
pub mod geom;
pub mod kit;
pub mod lef;
pub mod opamp;
pub mod route;
pub mod test_cell;

use crate::design::Design;
use cap_array::{Placement, PORTS};
use std::path::Path;

/// Write one cell's GDS and LEF, and print its size
fn write_cell(
    drawing: &drawing::Drawing,
    ports: &[&str],
    gds_dir: &Path,
    lef_dir: &Path,
    source: &str,
) -> Result<(), String> {
    let gds_path = gds_dir.join(format!("{}.gds", drawing.name));
    gds::write(drawing, &gds_path)?;
    let (width, height) = (
        drawing.extent.width() as f64 / 1000.0,
        drawing.extent.height() as f64 / 1000.0,
    );
    println!(
        "wrote {} ({} shapes, {width:.3} um x {height:.3} um, {:.1} um2)",
        gds_path.display(),
        drawing.shapes.len(),
        width * height
    );
    let lef_path = lef_dir.join(format!("{}.lef", drawing.name));
    lef::write(drawing, ports, &lef_path, source)?;
    println!("wrote {}", lef_path.display());
    Ok(())
}

/// Write the GDS and LEF views of every drawn cell, the transistor cells from the netlists in `views`
pub fn write(design: &Design, source: &str, views: &Path, gds_dir: &Path, lef_dir: &Path) -> Result<(), String> {
    let placement = Placement::new(design)?;
    let drawing = cap_array::draw(design, &placement)?;
    write_cell(&drawing, &PORTS, gds_dir, lef_dir, source)?;

    // Draw the test cell from its netlist
    let path = views.join(format!("{}.spice", test_cell::CELL_NAME));
    let netlist = std::fs::read_to_string(&path)
        .map_err(|e| format!("cannot read {} ({e}); run `suitra netlist` first", path.display()))?;
    let drawing = route::draw_cell(&netlist, test_cell::CELL_NAME, &test_cell::plan())?;
    let (ports, _) = device::parse_subckt(&netlist, test_cell::CELL_NAME)?;
    let ports: Vec<&str> = ports.iter().map(|p| p.as_str()).collect();
    write_cell(&drawing, &ports, gds_dir, lef_dir, source)?;

    // Draw the op-amp from its netlist
    let path = views.join(format!("{}.spice", opamp::CELL_NAME));
    let netlist = std::fs::read_to_string(&path)
        .map_err(|e| format!("cannot read {} ({e}); run `suitra netlist` first", path.display()))?;
    let drawing = route::draw_cell(&netlist, opamp::CELL_NAME, &opamp::plan())?;
    let ports = device::flatten(&netlist, opamp::CELL_NAME)?.ports;
    let ports: Vec<&str> = ports.iter().map(|p| p.as_str()).collect();
    write_cell(&drawing, &ports, gds_dir, lef_dir, source)?;

    // Estimate the area of the cells from their finger and MIM counts, the drawn test cell among them
    let pitch = cap_array::unit_pitch_nm(design);
    for cell in [test_cell::CELL_NAME, "mx2_opamp", "mx2_comparator", "mx2_stage"] {
        let path = views.join(format!("{cell}.spice"));
        let netlist = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let (devices, units) = device::census(&netlist, cell)?;
        let guess = device::estimate(&devices, units, pitch);
        println!(
            "{cell}: estimate {:.0} um2 from {} fingers in {} rows and {} groups (rows {:.0}, rings and gaps {:.0}, {} MIM units {:.0})",
            guess.total_um2(),
            guess.fingers,
            guess.rows,
            guess.groups,
            guess.row_um2,
            guess.ring_um2,
            guess.mim_units,
            guess.mim_um2
        );
    }
    Ok(())
}
