//! Stuck states of the op-amp without and with its clamp

use crate::bench;
use crate::corners;
use std::path::Path;

/// Run the clamp-less core and the whole op-amp from both rails at every corner, and write the study
pub fn run(config: &Path, limits: &Path, deck: &Path, idle: &Path, views: &Path, out: &Path) -> Result<(), String> {
    let cells = bench::views(views)?;
    let start_deck = bench::deck_of(config, "opamp_start")?;
    let names = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    let study_figures = names(&[
        "op_cm_mv",
        "op_tail_v",
        "recover_vdd_ns",
        "recover_vss_ns",
        "stuck_vdd",
        "stuck_vss",
        "run_ns",
        "end_tail_vdd_v",
        "end_first_vdd_v",
        "end_tail_vss_v",
        "end_first_vss_v",
    ]);
    let start_figures = names(&["recover_vdd_ns", "recover_vss_ns", "stuck_vdd", "stuck_vss"]);
    let one = |figures: &std::collections::BTreeMap<String, Vec<f64>>, name: &str| bench::one(figures, name, "study");

    // Run the clamp-less core and the whole op-amp at every corner
    let mut text = String::from("corner   rail  without clamp                          with clamp\n");
    for corner in corners::from_limits(limits)? {
        println!("study: {} without and with the clamp", corner.name);
        let bare = bench::run(
            deck,
            &corner,
            &cells,
            &out.join(format!("stuck_{}", corner.name)),
            &study_figures,
        )?;
        let whole = bench::run(
            &start_deck,
            &corner,
            &cells,
            &out.join(format!("start_{}", corner.name)),
            &start_figures,
        )?;
        text += &format!(
            "{:<8} op    DC solution: common mode {:+.0} mV, tail {:.3} V\n",
            corner.name,
            one(&bare, "op_cm_mv")?,
            one(&bare, "op_tail_v")?
        );
        let quiet = bench::run(
            idle,
            &corner,
            &cells,
            &out.join(format!("idle_{}", corner.name)),
            &names(&["output_swing_v", "sense_na", "detector_na", "pull_na"]),
        )?;
        text += &format!(
            "{:<8} idle  outputs {:.3} V apart: sense path {:.1} nA, detector {:.3} nA, pull device {:.3} nA\n",
            corner.name,
            one(&quiet, "output_swing_v")?,
            one(&quiet, "sense_na")?,
            one(&quiet, "detector_na")?,
            one(&quiet, "pull_na")?
        );
        for rail in ["vdd", "vss"] {
            let state = |figures: &std::collections::BTreeMap<String, Vec<f64>>| -> Result<String, String> {
                let time = one(figures, &format!("recover_{rail}_ns"))?;
                Ok(if one(figures, &format!("stuck_{rail}"))? > 0.5 {
                    format!("stuck to the end ({time:.0} ns)")
                } else {
                    format!("recovers in {time:.0} ns")
                })
            };
            text += &format!(
                "{:<8} {rail:<5} {:<26} tail {:.3} V, first stage {:.3} V   {}\n",
                corner.name,
                state(&bare)?,
                one(&bare, &format!("end_tail_{rail}_v"))?,
                one(&bare, &format!("end_first_{rail}_v"))?,
                state(&whole)?
            );
        }
    }
    crate::write_text(&out.join("stuck_state.txt"), &text)?;
    print!("{text}");
    Ok(())
}
