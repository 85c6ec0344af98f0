//! Sizing of the comparator, the op-amp and the stage together

use crate::corners;
use crate::design::Design;
use crate::sizing::{comparator, kit_facts, opamp, stage, switches};
use std::path::Path;

/// Size the comparator, the op-amp and the stage, and say whether every prediction meets its target
pub fn size(design: &Design, source: &str, limits: &Path, tables: &Path, out: &Path) -> Result<bool, String> {
    // Measure one finger of a transmission gate over the signal span at every corner
    let corners = corners::from_limits(limits)?;
    let (nfet, pfet) = switches::gate(design, 1);
    let mut measured = Vec::new();
    let mut corner_tables = Vec::new();
    for corner in &corners {
        let mut ohms = Vec::new();
        for v in stage::measure_volts(design) {
            let dir = out.join("runs").join(format!("switch_{}_{v:.2}", corner.name));
            let ohm = switches::on_resistance(corner, &nfet, &pfet, v, &dir)?;
            println!("one switch finger at {} and {v:.2} V: {ohm:.1} ohm", corner.name);
            ohms.push((v, ohm));
        }
        measured.push(stage::OneFinger {
            corner: corner.clone(),
            ohms,
        });
        corner_tables.push(opamp::CornerTables::load(tables, corner, f64::NAN, 0.0)?);
    }

    // Size the comparator first, because its input joins the op-amp's load
    let constants = comparator::Constants {
        nfet_pair_mv_um: kit_facts::vth_mismatch("nfet_g5v0d10v5")?.pair_mv_um(),
        pfet_pair_mv_um: kit_facts::vth_mismatch("pfet_g5v0d10v5")?.pair_mv_um(),
    };
    let compared = comparator::size(design, &corner_tables, &constants, source)?;
    let json = out.join(format!("{}.json", comparator::CELL_NAME));
    crate::write_text(&json, &compared.to_json())?;
    let report = compared.report();
    crate::write_text(&out.join(format!("{}.txt", comparator::CELL_NAME)), &report)?;
    print!("{report}");
    println!("wrote {}", json.display());
    for t in corner_tables.iter_mut() {
        t.comparator_input_ff = compared.input_ff(&t.corner.name)?;
    }

    // Size the op-amp with the fewest unity-gain switch fingers that keep its sample-phase margin
    let (unity_fingers, sizing) = stage::size_unity(design, &mut corner_tables, &measured, source)?;
    let json = out.join(format!("{}.json", opamp::CELL_NAME));
    crate::write_text(&json, &sizing.to_json())?;
    let report = sizing.report();
    crate::write_text(&out.join(format!("{}.txt", opamp::CELL_NAME)), &report)?;
    print!("{report}");
    println!("wrote {}", json.display());

    // Size the other switches, the drivers and the bias of the stage
    let staged = stage::size(
        design,
        &corners,
        &measured,
        unity_fingers,
        &sizing,
        &compared,
        &corner_tables,
        &stage::RowLimits::from_limits(limits)?,
        source,
    )?;
    let json = out.join(format!("{}.json", stage::CELL_NAME));
    crate::write_text(&json, &staged.to_json())?;
    let report = staged.report();
    crate::write_text(&out.join(format!("{}.txt", stage::CELL_NAME)), &report)?;
    print!("{report}");
    println!("wrote {}", json.display());

    // Fail on any prediction that misses, after the reports with their MISS lines are written
    let counts: Vec<String> = [
        (comparator::CELL_NAME, compared.misses.len()),
        (opamp::CELL_NAME, sizing.misses.len()),
        (stage::CELL_NAME, staged.misses.len()),
    ]
    .iter()
    .filter(|(_, count)| *count > 0)
    .map(|(cell, count)| format!("{cell} {count}"))
    .collect();
    if counts.is_empty() {
        println!("every prediction of the comparator, the op-amp and the stage meets its target");
    } else {
        println!(
            "predictions that miss their row or target (MISS lines above): {}",
            counts.join(", ")
        );
    }
    Ok(counts.is_empty())
}
