//! SPICE views in xschem's form

use crate::corners::{self, Corner};
use crate::design::Design;
use crate::layout::cap_array::{Group, Placement, CELL_NAME, PORTS};
use crate::sizing::comparator;
use crate::sizing::kit_facts;
use crate::sizing::opamp::{self, Mos, Sizing};
use crate::sizing::stage;
use crate::sizing::tables::Device;
use std::path::Path;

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

/// One kit transistor in xschem's form
fn mos(name: &str, drain: &str, gate: &str, source: &str, bulk: &str, device: &Mos) -> String {
    format!(
        "{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{} L={} W={} nf=1 mult={m} m={m}\n",
        device.device.name(),
        um(device.l_um),
        um(device.w_um),
        m = device.m
    )
}

/// One group of MIM units, top plate first
fn mim(name: &str, top: &str, bottom: &str, sizing: &Sizing, units: u32) -> String {
    let c = &sizing.capacitors;
    format!(
        "{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={} L={} MF={units} m={units}\n",
        um(c.unit_w_um),
        um(c.unit_l_um)
    )
}

fn subckt_head(name: &str, ports: &[&str]) -> String {
    let mut out = format!("\n** sch_path: {name}\n.subckt {name} {}\n", ports.join(" "));
    for port in ports {
        out += &format!("*.iopin {port}\n");
    }
    out
}

/// Subcircuits of the op-amp: its core, its start-up clamp and the cell that joins them
pub fn opamp(sizing: &Sizing) -> String {
    let d = &sizing.devices;
    let c = &sizing.capacitors;
    let mut out = format!(
        "** suitra generated this netlist from the sizing of {}; rebuild it with `make views`\n",
        sizing.source
    );

    // Write the core: bias, two stages, compensation and CMFB
    let core_ports = [
        "INP", "INN", "OUTP", "OUTN", "VCM", "PHI1", "PHI2", "PD", "IBIAS", "VDD", "VSS", "TAIL", "PBIAS", "VC",
    ];
    out += &subckt_head("mx2_opamp_core", &core_ports);
    for (name, input, output) in [
        ("XMPD", "PD", "PDB"),
        ("XMI1", "PHI1", "PHI1B"),
        ("XMI2", "PHI2", "PHI2B"),
    ] {
        out += &mos(&format!("{name}N"), output, input, "VSS", "VSS", &d.inverter_n);
        out += &mos(&format!("{name}P"), output, input, "VDD", "VDD", &d.inverter_p);
    }
    out += &mos("XMB", "PBIAS", "PBIAS", "VDD", "VDD", &d.bias);
    out += &mos("XMBS", "IBIAS", "PD", "PBIAS", "VDD", &d.pd_switch);
    out += &mos("XMBU", "PBIAS", "PDB", "VDD", "VDD", &d.pd_pullup);
    out += &mos("XM5", "TAIL", "PBIAS", "VDD", "VDD", &d.tail);
    out += &mos("XM1", "X1", "INP", "TAIL", "TAIL", &d.pair);
    out += &mos("XM2", "X2", "INN", "TAIL", "TAIL", &d.pair);
    out += &mos("XM3", "X1", "VLOAD", "VSS", "VSS", &d.load);
    out += &mos("XM4", "X2", "VLOAD", "VSS", "VSS", &d.load);
    out += &mos("XM6P", "OUTP", "X1", "VSS", "VSS", &d.second);
    out += &mos("XM6N", "OUTN", "X2", "VSS", "VSS", &d.second);
    out += &mos("XM7P", "OUTP", "PBIAS", "VDD", "VDD", &d.source);
    out += &mos("XM7N", "OUTN", "PBIAS", "VDD", "VDD", &d.source);
    out += &mos("XMZP", "X1", "VDD", "ZP", "VSS", &d.nulling);
    out += &mos("XMZN", "X2", "VDD", "ZN", "VSS", &d.nulling);
    out += &mim("XCCP", "ZP", "OUTP", sizing, c.compensation);
    out += &mim("XCCN", "ZN", "OUTN", sizing, c.compensation);

    // Sense the output common mode on VC, refreshed from VCM while PHI1 is high
    out += &mim("XCSP", "VC", "OUTP", sizing, c.sense);
    out += &mim("XCSN", "VC", "OUTN", sizing, c.sense);
    out += &mim("XCRP", "RPB", "RPA", sizing, c.refresh);
    out += &mim("XCRN", "RNB", "RNA", sizing, c.refresh);
    for (name, a, b, on, off) in [
        ("XS1", "RPA", "OUTP", "PHI1", "PHI1B"),
        ("XS2", "RPB", "VC", "PHI1", "PHI1B"),
        ("XS3", "RPA", "VCM", "PHI2", "PHI2B"),
        ("XS4", "RPB", "VCM", "PHI2", "PHI2B"),
        ("XS5", "RNA", "OUTN", "PHI1", "PHI1B"),
        ("XS6", "RNB", "VC", "PHI1", "PHI1B"),
        ("XS7", "RNA", "VCM", "PHI2", "PHI2B"),
        ("XS8", "RNB", "VCM", "PHI2", "PHI2B"),
    ] {
        out += &mos(&format!("{name}N"), a, on, b, "VSS", &d.switch_n);
        out += &mos(&format!("{name}P"), a, off, b, "VDD", &d.switch_p);
    }

    out += &mos("XM8", "CTAIL", "PBIAS", "VDD", "VDD", &d.cmfb_tail);
    out += &mos("XM9", "VLOAD", "VC", "CTAIL", "CTAIL", &d.cmfb_pair);
    out += &mos("XM10", "VSS", "VCM", "CTAIL", "CTAIL", &d.cmfb_pair);
    out += &mos("XM11", "VLOAD", "VLOAD", "VSS", "VSS", &d.cmfb_diode);
    out += &mos("XM12", "VLOAD", "PD", "VSS", "VSS", &d.park);
    out += ".ends\n";

    // Write the clamp: it takes the tail current when the tail source leaves saturation
    let clamp_ports = ["TAIL", "PBIAS", "OUTP", "OUTN", "VC", "VDD", "VSS"];
    out += &subckt_head("mx2_opamp_clamp", &clamp_ports);
    out += &mos("XMQ", "DET", "PBIAS", "TAIL", "VDD", &d.detector);
    out += &mos("XMH1", "DET", "VDD", "HOLD", "VSS", &d.hold);
    out += &mos("XMH2", "HOLD", "VDD", "VSS", "VSS", &d.hold);
    out += &mos("XMKP", "OUTP", "DET", "VSS", "VSS", &d.pull);
    out += &mos("XMKN", "OUTN", "DET", "VSS", "VSS", &d.pull);

    // Give VC a continuous path to the output common mode, which also defines the operating point without clocks
    for (side, output) in [("P", "OUTP"), ("N", "OUTN")] {
        for k in 0..opamp::SENSE_PATH_SERIES {
            let from = if k == 0 {
                output.to_string()
            } else {
                format!("R{side}{k}")
            };
            let to = if k + 1 == opamp::SENSE_PATH_SERIES {
                "VC".to_string()
            } else {
                format!("R{side}{}", k + 1)
            };
            out += &mos(&format!("XMR{side}{}", k + 1), &from, "VDD", &to, "VSS", &d.sense_path);
        }
    }
    out += ".ends\n";

    // Join them in the cell
    out += &subckt_head(opamp::CELL_NAME, &opamp::PORTS);
    out += &format!("XCORE {} mx2_opamp_core\n", core_ports.join(" "));
    out += &format!("XCLAMP {} mx2_opamp_clamp\n", clamp_ports.join(" "));
    out += ".ends\n";
    out
}

/// Subcircuit of the device generator's test cell: the least and largest devices of the design and the op-amp's pair
pub fn devices_cell(op: &Sizing, source: &str) -> String {
    let fixed = |device: Device, w_um: f64, l_um: f64, m: u32| Mos::new(device, w_um, l_um, m);
    let ports = [
        "D1", "G1", "S1", "D2", "G2", "S2", "D3", "G3", "S3", "D4", "G4", "D5", "G5", "XA", "XB", "INP", "INN", "TAIL",
        "VDD", "VSS",
    ];
    let mut out =
        format!("** suitra generated this netlist from the sizing of {source}; rebuild it with `make views`\n");
    out += &subckt_head(crate::layout::test_cell::CELL_NAME, &ports);
    out += &mos("XNL", "D1", "G1", "S1", "VSS", &fixed(Device::Nfet, 0.42, 20.0, 2));
    out += &mos("XNS", "D2", "G2", "S2", "VSS", &fixed(Device::Nfet, 2.0, 0.5, 1));
    out += &mos("XNW", "D3", "G3", "S3", "VSS", &fixed(Device::Nfet, 10.175, 1.0, 2));
    out += &mos("XPL", "D4", "G4", "VDD", "VDD", &fixed(Device::Pfet, 10.0, 2.0, 2));
    out += &mos("XPS", "D5", "G5", "VDD", "VDD", &fixed(Device::Pfet, 10.0, 2.0, 1));
    out += &mos("XPA", "XA", "INP", "TAIL", "TAIL", &op.devices.pair);
    out += &mos("XPB", "XB", "INN", "TAIL", "TAIL", &op.devices.pair);
    out += ".ends\n";
    out
}

/// Name of the schematic copy of the test cell that its bench compares the drawn devices with
pub const DEVICES_REFERENCE: &str = "mx2_devices_reference";

/// The test cell's schematic under the reference name, for its bench
pub fn devices_reference(op: &Sizing, source: &str) -> String {
    let cell = crate::layout::test_cell::CELL_NAME;
    devices_cell(op, source)
        .replace(
            &format!("** sch_path: {cell}\n"),
            &format!("** sch_path: {DEVICES_REFERENCE}\n"),
        )
        .replace(&format!(".subckt {cell} "), &format!(".subckt {DEVICES_REFERENCE} "))
}

/// Subcircuit of the comparator: bias, preamplifier, latch and SR latch
pub fn comparator(sizing: &comparator::Sizing) -> String {
    let d = &sizing.devices;
    let mut out = format!(
        "** suitra generated this netlist from the sizing of {}; rebuild it with `make views`\n",
        sizing.source
    );
    out += &subckt_head(comparator::CELL_NAME, &comparator::PORTS);

    // Invert PD, and PHI1E into the latch's clock
    for (name, input, output) in [("XMPD", "PD", "PDB"), ("XMCK", "PHI1E", "CLK")] {
        out += &mos(&format!("{name}N"), output, input, "VSS", "VSS", &d.inverter_n);
        out += &mos(&format!("{name}P"), output, input, "VDD", "VDD", &d.inverter_p);
    }

    // Mirror IBIAS into the NMOS bias; PD opens the diode and pulls each gate to its off rail
    out += &mos("XMB", "PBIAS", "PBIAS", "VDD", "VDD", &d.bias);
    out += &mos("XMBS", "IBIAS", "PD", "PBIAS", "VDD", &d.pd_switch);
    out += &mos("XMBU", "PBIAS", "PDB", "VDD", "VDD", &d.pd_pullup);
    out += &mos("XMNS", "NBIAS", "PBIAS", "VDD", "VDD", &d.nbias_source);
    out += &mos("XMND", "NBIAS", "NBIAS", "VSS", "VSS", &d.nbias_diode);
    out += &mos("XMNP", "NBIAS", "PD", "VSS", "VSS", &d.park);

    // Amplify the input into triode loads
    out += &mos("XMT", "TAIL", "NBIAS", "VSS", "VSS", &d.tail);
    out += &mos("XM1", "PREN", "INP", "TAIL", "VSS", &d.pair);
    out += &mos("XM2", "PREP", "INN", "TAIL", "VSS", &d.pair);
    out += &mos("XML1", "PREN", "VSS", "VDD", "VDD", &d.load);
    out += &mos("XML2", "PREP", "VSS", "VDD", "VDD", &d.load);

    // Regenerate while CLK is high, from a tail held to the limiter's current
    out += &mos("XL0", "TS", "CLK", "TL", "VSS", &d.latch_switch);
    out += &mos("XLB", "TL", "NBIAS", "VSS", "VSS", &d.latch_limit);
    out += &mos("XL1", "DP", "PREP", "TS", "VSS", &d.latch_input);
    out += &mos("XL2", "DN", "PREN", "TS", "VSS", &d.latch_input);
    out += &mos("XL3", "LN", "LP", "DP", "VSS", &d.latch_cross_n);
    out += &mos("XL4", "LP", "LN", "DN", "VSS", &d.latch_cross_n);
    out += &mos("XL5", "LN", "LP", "VDD", "VDD", &d.latch_cross_p);
    out += &mos("XL6", "LP", "LN", "VDD", "VDD", &d.latch_cross_p);
    for (name, node) in [("XL7", "LN"), ("XL8", "LP"), ("XL9", "DP"), ("XL10", "DN")] {
        out += &mos(name, node, "CLK", "VDD", "VDD", &d.latch_reset);
    }

    // Buffer the latch outputs, so the SR latch's state loads them equally
    for (name, input, output) in [("XMS", "LN", "SET"), ("XMR", "LP", "RESET")] {
        out += &mos(&format!("{name}N"), output, input, "VSS", "VSS", &d.inverter_n);
        out += &mos(&format!("{name}P"), output, input, "VDD", "VDD", &d.inverter_p);
    }

    // Hold D in an SR latch of NOR gates: SET raises D, RESET lowers it
    for (name, output, first, second, middle) in [("XG1", "DB", "SET", "D", "G1"), ("XG2", "D", "RESET", "DB", "G2")] {
        out += &mos(&format!("{name}A"), output, first, "VSS", "VSS", &d.gate_n);
        out += &mos(&format!("{name}B"), output, second, "VSS", "VSS", &d.gate_n);
        out += &mos(&format!("{name}C"), middle, first, "VDD", "VDD", &d.gate_p);
        out += &mos(&format!("{name}D"), output, second, middle, "VDD", &d.gate_p);
    }
    out += ".ends\n";
    out
}

/// Inverter between two nets
fn inverter(name: &str, input: &str, output: &str, n: &Mos, p: &Mos) -> String {
    mos(&format!("{name}N"), output, input, "VSS", "VSS", n) + &mos(&format!("{name}P"), output, input, "VDD", "VDD", p)
}

/// Two-input NAND gate; its series nfets are twice as wide as an inverter's
fn nand(name: &str, a: &str, b: &str, output: &str, n: &Mos, p: &Mos) -> String {
    let series = Mos { m: 2 * n.m, ..*n };
    let middle = format!("{}_M", name.trim_start_matches('X'));
    mos(&format!("{name}NA"), output, a, &middle, "VSS", &series)
        + &mos(&format!("{name}NB"), &middle, b, "VSS", "VSS", &series)
        + &mos(&format!("{name}PA"), output, a, "VDD", "VDD", p)
        + &mos(&format!("{name}PB"), output, b, "VDD", "VDD", p)
}

/// Transmission gate: the nfet takes the true control, the pfet its complement
fn transmission_gate(name: &str, a: &str, b: &str, control: &str, switch: &stage::Switch) -> String {
    mos(&format!("{name}N"), a, control, b, "VSS", &switch.nfet)
        + &mos(&format!("{name}P"), a, &format!("{control}B"), b, "VDD", &switch.pfet)
}

/// Subcircuit of the stage over the op-amp, the comparator and the capacitor array
pub fn stage(sizing: &stage::Sizing) -> Result<String, String> {
    let d = &sizing.devices;
    let mut out = format!(
        "** suitra generated this netlist from the sizing of {}; rebuild it with `make views`\n",
        sizing.source
    );
    out += &subckt_head(stage::CELL_NAME, &stage::PORTS);

    // Place the capacitor network, the op-amp and the comparator
    out += "XCAP SUMP SUMN B1P B2P B3P B1N B2N B3N VSS mx2_cap_array\n";
    out += &format!(
        "XOPAMP SUMN SUMP VOUTP VOUTN VCM PHI1 PHI2 PD IBO VDD VSS {}\n",
        opamp::CELL_NAME
    );
    out += &format!("XCMP VINP VINN PHI1E DC DCB PD IBC VDD VSS {}\n", comparator::CELL_NAME);

    // Mirror IBIAS into sinks for the op-amp's and the comparator's bias pins; PD opens the diode and turns every mirror off
    out += &inverter("XIPD", "PD", "PDB", &d.logic_n, &d.logic_p);
    out += &mos("XMB", "PB", "PB", "VDD", "VDD", &d.bias);
    out += &mos("XMBS", "IBIAS", "PD", "PB", "VDD", &d.pd_switch);
    out += &mos("XMBU", "PB", "PDB", "VDD", "VDD", &d.pd_pullup);
    out += &mos("XMNS", "NB", "PB", "VDD", "VDD", &d.nbias_source);
    out += &mos("XMND", "NB", "NB", "VSS", "VSS", &d.nbias_diode);
    out += &mos("XMNP", "NB", "PD", "VSS", "VSS", &d.park);
    out += &mos("XMSO", "IBO", "NB", "VSS", "VSS", &d.sink);
    out += &mos("XMSC", "IBC", "NB", "VSS", "VSS", &d.sink);

    // Choose the decision: DCAL while CAL is high, else the comparator's
    out += &inverter("XICAL", "CAL", "CALB", &d.logic_n, &d.logic_p);
    out += &inverter("XIDCAL", "DCAL", "DCALB", &d.logic_n, &d.logic_p);
    out += &nand("XGD1", "CALB", "DC", "DM1", &d.logic_n, &d.logic_p);
    out += &nand("XGD2", "CAL", "DCAL", "DM2", &d.logic_n, &d.logic_p);
    out += &nand("XGD3", "DM1", "DM2", "D", &d.logic_n, &d.logic_p);
    out += &nand("XGE1", "CALB", "DCB", "EM1", &d.logic_n, &d.logic_p);
    out += &nand("XGE2", "CAL", "DCALB", "EM2", &d.logic_n, &d.logic_p);
    out += &nand("XGE3", "EM1", "EM2", "DB", &d.logic_n, &d.logic_p);

    // Drive each switch control; the first gate gives the complement, the second the true net
    for (net, first) in [
        ("U", ("PHI1E", None)),
        ("S", ("PHI1", Some("CALB"))),
        ("C", ("PHI1", Some("CAL"))),
        ("Z", ("PHI1", None)),
        ("F", ("PHI2", None)),
        ("GP", ("PHI2", Some("D"))),
        ("GN", ("PHI2", Some("DB"))),
    ] {
        let driver = sizing.driver(net)?;
        let complement = format!("{net}B");
        out += &match first {
            (a, Some(b)) => nand(&format!("XG{net}"), a, b, &complement, &driver.n, &driver.p),
            (a, None) => inverter(&format!("XB{net}"), a, &complement, &driver.n, &driver.p),
        };
        out += &inverter(&format!("XI{net}"), &complement, net, &driver.n, &driver.p);
    }

    // Tie each output to its summing node in the sample phase, opened first by PHI1E
    let unity = sizing.switch("unity")?;
    out += &transmission_gate("XSUP", "VOUTP", "SUMP", "U", unity);
    out += &transmission_gate("XSUN", "VOUTN", "SUMN", "U", unity);

    // Sample the input, or VCM while CAL is high, on C1 and C2, and VCM on C3
    let input = sizing.switch("input")?;
    let cal = sizing.switch("cal")?;
    let c3_sample = sizing.switch("c3_sample")?;
    for (side, vin) in [("P", "VINP"), ("N", "VINN")] {
        for plate in ["1", "2"] {
            let bottom = format!("B{plate}{side}");
            out += &transmission_gate(&format!("XSI{plate}{side}"), vin, &bottom, "S", input);
            out += &transmission_gate(&format!("XSC{plate}{side}"), "VCM", &bottom, "C", cal);
        }
        out += &transmission_gate(&format!("XSZ{side}"), "VCM", &format!("B3{side}"), "Z", c3_sample);
    }

    // Close C2 and C3 around the op-amp in the amplify phase
    let feedback_c2 = sizing.switch("feedback_c2")?;
    let feedback_c3 = sizing.switch("feedback_c3")?;
    for (side, output) in [("P", "VOUTP"), ("N", "VOUTN")] {
        out += &transmission_gate(&format!("XSF2{side}"), &format!("B2{side}"), output, "F", feedback_c2);
        out += &transmission_gate(&format!("XSF3{side}"), &format!("B3{side}"), output, "F", feedback_c3);
    }

    // Connect C1 to the reference that D selects: D = 1 subtracts Vref
    let reference = sizing.switch("reference")?;
    out += &transmission_gate("XSRPP", "B1P", "REFP", "GP", reference);
    out += &transmission_gate("XSRPN", "B1N", "REFN", "GP", reference);
    out += &transmission_gate("XSRNP", "B1P", "REFN", "GN", reference);
    out += &transmission_gate("XSRNN", "B1N", "REFP", "GN", reference);
    out += ".ends\n";
    Ok(out)
}

/// Switches of the testbench networks, by their names in the stage sizing
pub const LOAD_SWITCHES: [&str; 6] = ["unity", "input", "reference", "feedback_c2", "feedback_c3", "c3_sample"];

/// File stem of the loads view
pub const LOADS_VIEW: &str = "mx2_loads";

/// Subcircuit of one sized switch in the loads view
pub fn switch_cell(kind: &str) -> String {
    format!("mx2_{kind}_switch")
}

/// One switch of the loads view between two nets, closed while `on` is high and `off` low
fn switch_instance(name: &str, a: &str, b: &str, on: &str, off: &str, kind: &str) -> String {
    format!("{name} {a} {b} {on} {off} VDD VSS {}\n", switch_cell(kind))
}

/// Refuse a device that no simulator could draw
fn drawable(what: &str, device: &Mos) -> Result<(), String> {
    let positive = |v: f64| v.is_finite() && v > 0.0;
    if device.m == 0 || !positive(device.w_um) || !positive(device.l_um) {
        return Err(format!(
            "the stage sizing gives the {what} {} fingers of W = {} um and L = {} um, which cannot be drawn",
            device.m, device.w_um, device.l_um
        ));
    }
    Ok(())
}

/// MIM units that stand in for the comparator's input, rounded at the corner where the op-amp was sized
///
/// The op-amp's load holds the comparator's input at that corner, so the stand-in loads the benches as the
/// sizing assumed.
pub fn comparator_units(op: &Sizing, corners: &[Corner]) -> Result<u32, String> {
    let requirement = &op.requirement;
    let corner = corners.iter().find(|c| c.name == requirement.corner).ok_or_else(|| {
        format!(
            "the op-amp sizing names the corner {}, which the limits lack",
            requirement.corner
        )
    })?;
    let input_ff = requirement.comparator_input_ff;
    if !(input_ff.is_finite() && input_ff > 0.0) {
        return Err(format!(
            "the op-amp sizing gives the comparator's input as {input_ff} fF, not a positive number"
        ));
    }
    let unit_ff = kit_facts::mim_unit_ff(&corner.cap, op.capacitors.unit_w_um, op.capacitors.unit_l_um)?;
    Ok(((input_ff / unit_ff).round() as u32).max(1))
}

/// Subcircuits of the testbench networks and loads, every count and size from the design and the sizings
pub fn loads(design: &Design, op: &Sizing, sizing: &stage::Sizing, comparator_units: u32) -> Result<String, String> {
    let caps = &design.capacitors;
    let mut out = format!(
        "** suitra generated this netlist from the sizing of {}; rebuild it with `make views`\n\
         ** Testbench networks and loads of mx2_stage, drawn from kit devices as sized\n",
        sizing.source
    );

    // Give the benches' guards the stage's ideal gain and carry residue of the charge balance
    let (c1, c2, c3) = (caps.c1_units, caps.c2_units, caps.c3_units);
    if c2 + c3 == 0 {
        return Err("C2 and C3 hold no unit, so the stage has no feedback capacitor".into());
    }
    out += "\n** Ideal gain (C1 + C2)/(C2 + C3) and carry residue C1/(C2 + C3) of the stage, in units of Vref\n";
    out += &format!(".param mx2_gain = {{{}/{}}}\n", c1 + c2, c2 + c3);
    out += &format!(".param mx2_carry = {{{c1}/{}}}\n", c2 + c3);

    // Write one transmission gate of each sized switch
    for kind in LOAD_SWITCHES {
        let switch = sizing.switch(kind)?;
        drawable(&format!("{kind} switch's nfet"), &switch.nfet)?;
        drawable(&format!("{kind} switch's pfet"), &switch.pfet)?;
        out += &subckt_head(&switch_cell(kind), &["A", "B", "EN", "ENB", "VDD", "VSS"]);
        out += &format!("** The stage's {kind} switch as sized, closed while EN is high and ENB low\n");
        out += &transmission_gate("X", "A", "B", "EN", switch);
        out += ".ends\n";
    }

    // Write C1, C2 and C3 of each side, top plates on the summing nodes
    out += &subckt_head(
        "mx2_capacitors",
        &["SUMP", "SUMN", "B1P", "B2P", "B3P", "B1N", "B2N", "B3N"],
    );
    out += "** C1, C2 and C3 of each side, top plates on the summing nodes\n";
    for side in ["P", "N"] {
        for (plate, units) in [("1", caps.c1_units), ("2", caps.c2_units), ("3", caps.c3_units)] {
            out += &mim(
                &format!("XC{plate}{side}"),
                &format!("SUM{side}"),
                &format!("B{plate}{side}"),
                op,
                units,
            );
        }
    }
    out += ".ends\n";
    let capacitors = "XCAP SUMP SUMN B1P B2P B3P B1N B2N B3N mx2_capacitors\n";

    // Close the op-amp's sample-phase connection
    out += &subckt_head(
        "mx2_sample_network",
        &["SUMP", "SUMN", "OUTP", "OUTN", "VCM", "VDD", "VSS"],
    );
    out += "** Sample-phase network of the op-amp with every switch closed and the bottom plates at VCM\n";
    out += capacitors;
    for side in ["P", "N"] {
        let (sum, output) = (format!("SUM{side}"), format!("OUT{side}"));
        out += &switch_instance(&format!("XSU{side}"), &output, &sum, "VDD", "VSS", "unity");
        out += &switch_instance(
            &format!("XSI1{side}"),
            &format!("B1{side}"),
            "VCM",
            "VDD",
            "VSS",
            "input",
        );
        out += &switch_instance(
            &format!("XSI2{side}"),
            &format!("B2{side}"),
            "VCM",
            "VDD",
            "VSS",
            "input",
        );
        out += &switch_instance(
            &format!("XSZ{side}"),
            &format!("B3{side}"),
            "VCM",
            "VDD",
            "VSS",
            "c3_sample",
        );
    }
    out += ".ends\n";

    // Close the op-amp's amplify connection with D = 1
    out += &subckt_head(
        "mx2_amplify_network",
        &["SUMP", "SUMN", "OUTP", "OUTN", "REFP", "REFN", "VDD", "VSS"],
    );
    out += "** Amplify-phase network of the op-amp with every switch closed, C1P on REFP and C1N on REFN\n";
    out += capacitors;
    for side in ["P", "N"] {
        let output = format!("OUT{side}");
        out += &switch_instance(
            &format!("XSR{side}"),
            &format!("B1{side}"),
            &format!("REF{side}"),
            "VDD",
            "VSS",
            "reference",
        );
        out += &switch_instance(
            &format!("XSF2{side}"),
            &format!("B2{side}"),
            &output,
            "VDD",
            "VSS",
            "feedback_c2",
        );
        out += &switch_instance(
            &format!("XSF3{side}"),
            &format!("B3{side}"),
            &output,
            "VDD",
            "VSS",
            "feedback_c3",
        );
    }
    out += ".ends\n";

    // Draw the next stage's input network with the state that its amplify phase leaves
    out += &subckt_head(
        "mx2_next_stage",
        &[
            "VINP", "VINN", "STATE1P", "STATE1N", "STATE2P", "STATE2N", "VCM", "PHI1", "PHI1B", "PHI2", "PHI2B",
            "PHI1E", "PHI1EB", "VDD", "VSS",
        ],
    );
    out += "** Input network of the next stage. PHI1 samples VINP and VINN on C1 and C2 and VCM on C3.\n\
            ** PHI2 holds C1 at STATE1 (a reference) and C2 and C3 at STATE2 (its last residue).\n\
            ** PHI1E holds the summing nodes at VCM.\n";
    out += capacitors;
    for side in ["P", "N"] {
        let (input, sum) = (format!("VIN{side}"), format!("SUM{side}"));
        let (state1, state2) = (format!("STATE1{side}"), format!("STATE2{side}"));
        let (b1, b2, b3) = (format!("B1{side}"), format!("B2{side}"), format!("B3{side}"));
        out += &switch_instance(&format!("XSI1{side}"), &input, &b1, "PHI1", "PHI1B", "input");
        out += &switch_instance(&format!("XSI2{side}"), &input, &b2, "PHI1", "PHI1B", "input");
        out += &switch_instance(&format!("XSZ{side}"), "VCM", &b3, "PHI1", "PHI1B", "c3_sample");
        out += &switch_instance(&format!("XSR{side}"), &state1, &b1, "PHI2", "PHI2B", "reference");
        out += &switch_instance(&format!("XSF2{side}"), &state2, &b2, "PHI2", "PHI2B", "feedback_c2");
        out += &switch_instance(&format!("XSF3{side}"), &state2, &b3, "PHI2", "PHI2B", "feedback_c3");
        out += &switch_instance(&format!("XSU{side}"), &sum, "VCM", "PHI1E", "PHI1EB", "unity");
    }
    out += ".ends\n";

    // Stand in for the next stage's comparator and for its C1 and C2 as one group
    out += &subckt_head("mx2_comparator_load", &["INP", "INN", "VCM"]);
    out += "** Input of the next stage's comparator as MIM units, top plates at VCM\n";
    out += &mim("XCP", "VCM", "INP", op, comparator_units);
    out += &mim("XCN", "VCM", "INN", op, comparator_units);
    out += ".ends\n";
    out += &subckt_head("mx2_next_input", &["INP", "INN", "VCM"]);
    out += "** C1 and C2 of the next stage as one group a side, top plates at VCM\n";
    out += &mim("XCP", "VCM", "INP", op, caps.c1_units + caps.c2_units);
    out += &mim("XCN", "VCM", "INN", op, caps.c1_units + caps.c2_units);
    out += ".ends\n";

    // Join both into the output load of the stage benches
    out += &subckt_head("mx2_output_load", &["OUTP", "OUTN", "VCM"]);
    out += "** Next stage's C1 and C2 and its comparator on each output\n";
    out += "XNEXT OUTP OUTN VCM mx2_next_input\n";
    out += "XCMP OUTP OUTN VCM mx2_comparator_load\n";
    out += ".ends\n";
    Ok(out)
}

/// Write every SPICE view of the stage from its sizing
pub fn write_views(design: &Design, source: &str, out: &Path, sizing: &Path, limits: &Path) -> Result<(), String> {
    let placement = Placement::new(design)?;
    let path = out.join(format!("{CELL_NAME}.spice"));
    crate::write_text(&path, &cap_array(design, &placement, source))?;
    println!("wrote {}", path.display());

    // Write the op-amp from its sizing
    let sized = opamp::Sizing::load(&sizing.join(format!("{}.json", opamp::CELL_NAME)))?;
    let path = out.join(format!("{}.spice", opamp::CELL_NAME));
    crate::write_text(&path, &opamp(&sized))?;
    println!("wrote {}", path.display());

    // Write the device generator's test cell beside it
    let path = out.join(format!("{}.spice", crate::layout::test_cell::CELL_NAME));
    crate::write_text(&path, &devices_cell(&sized, source))?;
    println!("wrote {}", path.display());
    let path = out.join(format!("{DEVICES_REFERENCE}.spice"));
    crate::write_text(&path, &devices_reference(&sized, source))?;
    println!("wrote {}", path.display());

    // Write the comparator from its sizing
    let compared = comparator::Sizing::load(&sizing.join(format!("{}.json", comparator::CELL_NAME)))?;
    let path = out.join(format!("{}.spice", comparator::CELL_NAME));
    crate::write_text(&path, &comparator(&compared))?;
    println!("wrote {}", path.display());

    // Write the stage over the three cells
    let staged = stage::Sizing::load(&sizing.join(format!("{}.json", stage::CELL_NAME)))?;
    let path = out.join(format!("{}.spice", stage::CELL_NAME));
    crate::write_text(&path, &stage(&staged)?)?;
    println!("wrote {}", path.display());

    // Write the testbench networks and loads from the same sizing
    let units = comparator_units(&sized, &corners::from_limits(limits)?)?;
    let path = out.join(format!("{}.spice", LOADS_VIEW));
    crate::write_text(&path, &loads(design, &sized, &staged, units)?)?;
    println!("wrote {}", path.display());
    Ok(())
}
