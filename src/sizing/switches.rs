//! Transmission-gate resistance by simulation

use crate::corners::{model_header, Corner};
use crate::sizing::opamp::Mos;
use crate::sizing::tables::run_ngspice;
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

/// One corner of a switch whose time constant with its plate is held to a limit
#[derive(Debug, Clone, PartialEq)]
pub struct TimePoint {
    pub corner: String,
    /// Largest one-finger resistance over the voltages where the switch works
    pub one_finger_ohm: f64,
    /// Capacitance that the switch charges
    pub farad: f64,
    /// Longest time constant allowed
    pub limit_s: f64,
}

/// Fewest fingers that bring the time constant within its limit at every corner
pub fn fingers_for_time(points: &[TimePoint], max_fingers: u32, switch: &str) -> Result<u32, String> {
    if points.is_empty() {
        return Err(format!("{switch}: no corner to size the switch at"));
    }
    let mut fingers = 1;
    for p in points {
        for (name, value) in [
            ("one-finger resistance", p.one_finger_ohm),
            ("capacitance", p.farad),
            ("time limit", p.limit_s),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!(
                    "{switch} at {}: the {name} is {value}, not a positive number",
                    p.corner
                ));
            }
        }

        // Parallel fingers divide the resistance exactly, as the devices' multiplier does
        let needed = (p.one_finger_ohm * p.farad / p.limit_s).ceil().max(1.0);
        if needed > max_fingers as f64 {
            return Err(format!(
                "{switch} at {}: {needed} fingers are needed for {:.2} ns, more than switches.max_fingers = {max_fingers}",
                p.corner,
                p.limit_s * 1e9
            ));
        }
        fingers = fingers.max(needed as u32);
    }
    Ok(fingers)
}

/// Fewest fingers from 1 up to `max_fingers` that `accept` takes
pub fn fewest_fingers(
    max_fingers: u32,
    switch: &str,
    mut accept: impl FnMut(u32) -> Result<bool, String>,
) -> Result<u32, String> {
    for fingers in 1..=max_fingers {
        if accept(fingers)? {
            return Ok(fingers);
        }
    }
    Err(format!(
        "{switch}: no count up to switches.max_fingers = {max_fingers} meets its rule"
    ))
}

/// Whether the unity-gain switch keeps the sample phase's margin and its resistance cap at every corner
pub fn unity_accepts(
    margins: &[(String, f64)],
    margin_deg: f64,
    ohms: &[(String, f64)],
    max_ohm: f64,
) -> Result<bool, String> {
    if margins.is_empty() || ohms.is_empty() {
        return Err("unity-gain switch: no corner to judge".into());
    }
    let mut fit = true;
    for (corner, pm) in margins {
        if !pm.is_finite() {
            return Err(format!("unity-gain switch at {corner}: the phase margin is {pm}"));
        }
        fit &= *pm >= margin_deg;
    }
    for (corner, ohm) in ohms {
        if !(ohm.is_finite() && *ohm > 0.0) {
            return Err(format!("unity-gain switch at {corner}: the resistance is {ohm}"));
        }
        fit &= *ohm <= max_ohm;
    }
    Ok(fit)
}

/// Devices of a transmission gate of `fingers` fingers in each device
pub fn gate(design: &crate::design::Design, fingers: u32) -> (Mos, Mos) {
    let s = &design.switches;
    (
        Mos::new(crate::sizing::tables::Device::Nfet, s.finger_um, s.length_um, fingers),
        Mos::new(crate::sizing::tables::Device::Pfet, s.finger_um, s.length_um, fingers),
    )
}
