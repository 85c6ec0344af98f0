//! Layout views

pub mod cap_array;
pub mod check;
pub mod gds;
pub mod geom;
pub mod kit;
pub mod lef;

use crate::design::Design;
use cap_array::{Placement, CELL_NAME, PORTS};
use std::path::Path;

/// Write the GDS and LEF views of every drawn cell
pub fn write(design: &Design, source: &str, gds_dir: &Path, lef_dir: &Path) -> Result<(), String> {
    let placement = Placement::new(design)?;
    let drawing = cap_array::draw(design, &placement)?;
    let gds_path = gds_dir.join(format!("{CELL_NAME}.gds"));
    gds::write(&drawing, &gds_path)?;
    println!("wrote {} ({} shapes)", gds_path.display(), drawing.shapes.len());
    let lef_path = lef_dir.join(format!("{CELL_NAME}.lef"));
    lef::write(&drawing, &PORTS, &lef_path, source)?;
    println!("wrote {}", lef_path.display());
    Ok(())
}
