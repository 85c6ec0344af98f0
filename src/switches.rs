//! Transmission-gate resistance by simulation

use crate::corners::{model_header, Corner};
use crate::opamp::Mos;
use crate::tables::run_ngspice;
use std::path::Path;

/// On-resistance in ohms of a transmission gate at `node_v`, both gates driven to the rails
pub fn on_resistance(corner: &Corner, nfet: &Mos, pfet: &Mos, node_v: f64, dir: &Path) -> Result<f64, String> {
    let run = dir.display().to_string();
    if !(node_v > 0.0 && node_v < corner.vdd) {
        return Err(format!("{run}: a switch node at {node_v} V lies outside the supply"));
    }

    // Apply 1 mV across the gate and read the current
    let mut deck = format!("* transmission gate at {node_v} V, corner {}\n", corner.name);
    deck += &model_header(corner)?;
    deck += &format!("vdd vdd 0 {}\nva a 0 {node_v}\nvb b 0 {}\n", corner.vdd, node_v + 1e-3);
    deck += &format!(
        "xn a vdd b 0 sky130_fd_pr__nfet_g5v0d10v5 W={} L={} nf=1 mult={m} m={m}\n",
        nfet.w_um,
        nfet.l_um,
        m = nfet.m
    );
    deck += &format!(
        "xp a 0 b vdd sky130_fd_pr__pfet_g5v0d10v5 W={} L={} nf=1 mult={m} m={m}\n",
        pfet.w_um,
        pfet.l_um,
        m = pfet.m
    );
    deck += ".control\nset num_threads=1\nop\nlet r_ohm = 1e-3/abs(i(va))\necho \"r_ohm = $&r_ohm\"\n.endc\n.end\n";
    run_ngspice(dir, &deck, &run)?;

    let log = std::fs::read_to_string(dir.join("run.log")).map_err(|e| format!("{run}: cannot read run.log: {e}"))?;
    let figures = crate::bench::parse_figures(&log, &["r_ohm".to_string()], &run)?;
    let r = crate::bench::one(&figures, "r_ohm", &run)?;
    if r > 0.0 {
        Ok(r)
    } else {
        Err(format!("{run}: the run printed r_ohm = {r}, not a positive value"))
    }
}
