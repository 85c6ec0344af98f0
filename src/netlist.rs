//! SPICE views in xschem's form

use crate::cap_array::{Group, Placement, CELL_NAME, PORTS};
use crate::design::Design;

/// Format a length in micrometres without trailing zeros
fn um(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Subcircuit of the capacitor array, one instance per group with its multiplier
pub fn cap_array(design: &Design, placement: &Placement, source: &str) -> String {
    let caps = &design.capacitors;
    let (w, l) = (um(caps.unit_width_um), um(caps.unit_length_um));
    let mut out = String::new();
    out.push_str(&format!(
        "** suitra generated this netlist from {source}; rebuild it with `make views`\n"
    ));
    out.push_str(&format!("** sch_path: {CELL_NAME}\n"));
    out.push_str(&format!(".subckt {CELL_NAME} {}\n", PORTS.join(" ")));
    for port in PORTS {
        out.push_str(&format!("*.iopin {port}\n"));
    }

    // List each group as one multiplied unit
    for group in Group::ACTIVE.into_iter().chain([Group::Dummy]) {
        let units = placement.count(group);
        let name = if group == Group::Dummy {
            "XCD".to_string()
        } else {
            format!("X{}", group.name())
        };
        out.push_str(&format!(
            "{name} {} {} sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF={units} m={units}\n",
            group.top_net(),
            group.bottom_net()
        ));
    }
    out.push_str(".ends\n");
    out
}
