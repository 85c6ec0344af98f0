//! Op-amp sizing from the gm/ID tables

use crate::corners::Corner;
use crate::design::Design;
use crate::sizing::kit_facts;
use crate::sizing::step::{self, Loop};
use crate::sizing::tables::{Device, Grid, Point, Table};
use serde::{Deserialize, Serialize};
use std::f64::consts::PI;
use std::path::Path;

pub const CELL_NAME: &str = "mx2_opamp";
pub const PORTS: [&str; 11] = [
    "INP", "INN", "OUTP", "OUTN", "VCM", "PHI1", "PHI2", "PD", "IBIAS", "VDD", "VSS",
];

/// Specification's least DC gain of the op-amp in dB
pub const DC_GAIN_LIMIT_DB: f64 = 72.0;

/// Most sizing passes before the sizer gives up
pub const MAX_ITERATIONS: u32 = 8;

/// Drain junction capacitance per um of width, an estimate the tables do not carry
const JUNCTION_F_PER_UM: f64 = 1.0e-15;

/// Devices in series from each output to the CMFB sense node
pub const SENSE_PATH_SERIES: usize = 2;

/// Fingers of the clamp's detector, each the size of a bias diode finger
///
/// One finger barely outruns the hold devices at ff, 3.6 V and -40 C, so the clamp then settles
/// with the tail source in triode and the pair starved.
const DETECTOR_FINGERS: u32 = 2;

/// Widths of a finger that keep a device in the tables' width bin (W = 10 um)
const FINGER_RANGE_UM: (f64, f64) = (7.0, 15.0);

/// One transistor: `m` parallel fingers of `w_um` by `l_um`
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Mos {
    pub device: Device,
    pub w_um: f64,
    pub l_um: f64,
    pub m: u32,
}

impl Mos {
    pub fn new(device: Device, w_um: f64, l_um: f64, m: u32) -> Mos {
        Mos {
            device,
            w_um: snap(w_um),
            l_um,
            m,
        }
    }

    /// Split a total width into fingers near `finger_um`, which keeps them in the tables' width bin where it can
    pub fn fingers(device: Device, total_um: f64, l_um: f64, finger_um: f64) -> Mos {
        let m = (total_um / finger_um).round().max(1.0);
        Mos::new(device, total_um / m, l_um, m as u32)
    }

    /// Split one side of a matched pair into an even count of fingers near `finger_um`, keeping the total width
    ///
    /// The pair is drawn interleaved ABBA, whose centroid is common only for an even count. The finger
    /// width gives way rather than the total, so the current density, and with it gm/ID, stays as sized.
    pub fn matched_fingers(device: Device, total_um: f64, l_um: f64, finger_um: f64) -> Mos {
        let m = 2.0 * (total_um / finger_um / 2.0).round().max(1.0);
        Mos::new(device, total_um / m, l_um, m as u32)
    }

    pub fn width_um(&self) -> f64 {
        self.w_um * self.m as f64
    }
}

/// Round a width to the 5 nm grid
fn snap(w_um: f64) -> f64 {
    (w_um * 200.0).round() / 200.0
}

/// Every transistor of the op-amp by its role
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Devices {
    pub bias: Mos,
    pub tail: Mos,
    pub pair: Mos,
    pub load: Mos,
    pub second: Mos,
    pub source: Mos,
    pub nulling: Mos,
    pub cmfb_tail: Mos,
    pub cmfb_pair: Mos,
    pub cmfb_diode: Mos,
    pub switch_n: Mos,
    pub switch_p: Mos,
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    pub pd_switch: Mos,
    pub pd_pullup: Mos,
    pub park: Mos,
    pub sense_path: Mos,
    pub detector: Mos,
    pub hold: Mos,
    pub pull: Mos,
}

/// MIM capacitors of the op-amp, in units of the array's unit
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Capacitors {
    pub unit_w_um: f64,
    pub unit_l_um: f64,
    pub compensation: u32,
    pub sense: u32,
    pub refresh: u32,
}

/// What the settling budget asks of the op-amp at the slow corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Requirement {
    pub corner: String,
    pub beta: f64,
    pub comparator_input_ff: f64,
    pub load_ff: f64,
    pub step_v: f64,
    pub error_mv: f64,
    pub window_ns: f64,
    pub v_linear: f64,
    pub pole_ratio: f64,
    pub gbw_hz: f64,
    pub crossover_hz: f64,
    pub tau_ns: f64,
    pub single_pole_ns: f64,
    pub stored_charge_pc: f64,
    pub charge_current_ua: f64,
    pub gm1_us: f64,
    pub gm6_us: f64,
}

/// Predicted figures at one corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Prediction {
    pub corner: String,
    pub tail_ua: f64,
    pub second_ua: f64,
    pub current_ua: f64,
    pub gm_pair_us: f64,
    pub gm_load_us: f64,
    pub gm_second_us: f64,
    pub gm_source_us: f64,
    pub stage1_db: f64,
    pub stage2_db: f64,
    pub dc_gain_db: f64,
    pub gbw_hz: f64,
    pub ugf_hz: f64,
    pub pm_deg: f64,
    pub p2_hz: f64,
    pub nulling_ohm: f64,
    pub unity_switch_ohm: f64,
    pub loop_crossover_hz: f64,
    pub loop_pm_deg: f64,
    pub unity_crossover_hz: f64,
    pub unity_pm_deg: f64,
    pub slew_v_per_us: f64,
    pub settle_ns: f64,
    pub charge_ns: f64,
    pub tail_headroom_v: f64,
    pub first_output_v: f64,
}

/// The sized op-amp with its predictions
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sizing {
    pub source: String,
    pub iterations: u32,
    pub devices: Devices,
    pub capacitors: Capacitors,
    pub requirement: Requirement,
    pub predictions: Vec<Prediction>,
    pub misses: Vec<String>,
}

/// Tables of both devices at one corner
pub struct CornerTables {
    pub corner: Corner,
    pub nfet: Table,
    pub pfet: Table,
    /// On-resistance of the sample phase's unity-gain switch at VCM
    pub unity_switch_ohm: f64,
    /// Input capacitance of the next stage's comparator per side, from its sizing
    pub comparator_input_ff: f64,
}

impl CornerTables {
    pub fn load(
        folder: &Path,
        corner: &Corner,
        unity_switch_ohm: f64,
        comparator_input_ff: f64,
    ) -> Result<CornerTables, String> {
        let read = |device| Table::load(&folder.join(Table::file_name(device, &corner.name)));
        Ok(CornerTables {
            corner: corner.clone(),
            nfet: read(Device::Nfet)?,
            pfet: read(Device::Pfet)?,
            unity_switch_ohm,
            comparator_input_ff,
        })
    }

    pub fn table(&self, device: Device) -> &Table {
        match device {
            Device::Nfet => &self.nfet,
            Device::Pfet => &self.pfet,
        }
    }
}

/// Capacitances of the network and the loads at one corner, in farads
#[derive(Debug, Clone, Copy)]
struct Network {
    unit: f64,
    beta: f64,
    amplify_load: f64,
    unity_load: f64,
    summing: f64,
    next_stage: f64,
}

fn network(design: &Design, corner: &Corner, comparator_input_ff: f64) -> Result<Network, String> {
    let caps = &design.capacitors;
    let o = &design.opamp;
    let unit = kit_facts::mim_unit_ff(&corner.cap, caps.unit_width_um, caps.unit_length_um)? * 1e-15;
    let (c1, c2, c3) = (
        caps.c1_units as f64 * unit,
        caps.c2_units as f64 * unit,
        caps.c3_units as f64 * unit,
    );
    let parasitic = o.summing_parasitic_ff * 1e-15;
    let total = c1 + c2 + c3 + parasitic;
    let series = (c2 + c3) * (c1 + parasitic) / total;
    let next_stage = (c1 + c2) + comparator_input_ff * 1e-15;
    let sense = o.sense_units as f64 * unit;
    let refresh = o.refresh_units as f64 * unit;
    let wiring = o.wiring_ff * 1e-15;
    Ok(Network {
        unit,
        beta: (c2 + c3) / total,
        amplify_load: next_stage + series + sense + wiring,
        unity_load: total + sense + refresh + wiring,
        summing: total,
        next_stage,
    })
}

/// Refuse a length of a design input's key that the tables do not hold, because lookups between lengths are less exact
pub fn grid_length(key: &str, length_um: f64, grid: &Grid) -> Result<f64, String> {
    if grid.lengths_um.iter().any(|l| (l - length_um).abs() < 1e-9) {
        Ok(length_um)
    } else {
        Err(format!(
            "{key} = {length_um} um is not a length of the gm/ID tables ({:?} um)",
            grid.lengths_um
        ))
    }
}

/// Next longer length of the tables, if any
fn longer(length_um: f64, grid: &Grid) -> Option<f64> {
    grid.lengths_um.iter().copied().find(|&l| l > length_um + 1e-9)
}

/// Crossover of a loop gain given as a function of frequency, and its phase margin
fn crossover(gain: impl Fn(f64) -> (f64, f64)) -> Result<(f64, f64), String> {
    let magnitude = |f: f64| gain(f).0;
    let (mut low, mut high) = (1.0, 1e12);
    if magnitude(low) <= 1.0 {
        return Err("the loop gain is below 1 at 1 Hz, so it has no crossover".into());
    }
    if magnitude(high) >= 1.0 {
        return Err("the loop gain is still above 1 at 1 THz".into());
    }

    // Walk up in decades to the first crossing, then halve in log frequency
    let mut f = low;
    while f < high {
        let next = f * 1.25;
        if magnitude(next) < 1.0 {
            low = f;
            high = next;
            break;
        }
        f = next;
    }
    for _ in 0..80 {
        let mid = (low * high).sqrt();
        if magnitude(mid) >= 1.0 {
            low = mid;
        } else {
            high = mid;
        }
    }
    let fc = (low * high).sqrt();
    let phase = gain(fc).1;
    Ok((fc, 180.0 + phase))
}

/// Magnitude and phase in degrees of a product of first-order terms at frequency f
fn response(f: f64, dc: f64, zeros: &[f64], poles: &[f64]) -> (f64, f64) {
    let mut magnitude = dc.abs();
    let mut phase = if dc < 0.0 { 180.0 } else { 0.0 };

    // Take each zero as (1 + s/wz), negative wz for the right half plane
    for &w in zeros {
        let x = 2.0 * PI * f / w;
        magnitude *= (1.0 + x * x).sqrt();
        phase += x.atan().to_degrees();
    }
    for &w in poles {
        let x = 2.0 * PI * f / w;
        magnitude /= (1.0 + x * x).sqrt();
        phase -= x.atan().to_degrees();
    }
    (magnitude, phase)
}

/// Triode conductance per um of width of an nfet at VGS, from the table's current at its lowest VDS
fn triode_siemens_per_um(table: &Table, length_um: f64, vgs: f64, vsb: f64) -> Result<f64, String> {
    let vds = table.grid.vds[0];
    let point = table.at_vgs(length_um, vds, vsb.clamp(0.0, *table.grid.vsb.last().unwrap()), vgs)?;
    let overdrive = vgs - point.vt;
    if overdrive <= vds {
        return Err(format!(
            "the nulling device has {overdrive:.2} V of overdrive, too little for triode at VGS = {vgs:.2} V"
        ));
    }

    // Scale ID/VDS to VDS = 0 with the square law, ID = k (Vov VDS - VDS^2/2)
    Ok(point.id_w / vds * overdrive / (overdrive - vds / 2.0))
}

/// VDS held within the tables' axis
pub fn clamp_vds(table: &Table, vds: f64) -> f64 {
    let axis = &table.grid.vds;
    vds.clamp(axis[0], axis[axis.len() - 1])
}

/// Operating points and predicted figures of a sized op-amp at one corner
pub fn predict(
    design: &Design,
    sizing_devices: &Devices,
    caps: &Capacitors,
    tables: &CornerTables,
) -> Result<Prediction, String> {
    let o = &design.opamp;
    let d = sizing_devices;
    let corner = &tables.corner;
    let net = network(design, corner, tables.comparator_input_ff)?;
    let vcm = design.stage.vcm_v;
    let unit_current = o.ibias_ua * 1e-6 / o.bias_units as f64;
    let tail = d.tail.m as f64 * unit_current;
    let second = d.source.m as f64 * unit_current;
    let half = tail / 2.0;
    let density = |mos: &Mos, current: f64| current / mos.width_um();
    let at = |mos: &Mos, vds: f64, current: f64| -> Result<Point, String> {
        let table = tables.table(mos.device);
        table.at_id_w(mos.l_um, clamp_vds(table, vds), 0.0, density(mos, current))
    };

    // Find the first-stage output from the second stage, which carries the source's current
    let m6 = at(&d.second, vcm, second)?;
    let first_output = m6.vgs;

    // Place the pair's common source from its own VSG, then its VSD
    let mut m1 = at(&d.pair, 1.5, half)?;
    for _ in 0..3 {
        m1 = at(&d.pair, vcm + m1.vgs - first_output, half)?;
    }
    let tail_node = vcm + m1.vgs;
    let m3 = at(&d.load, first_output, half)?;
    let m7 = at(&d.source, corner.vdd - vcm, second)?;
    let m5 = at(&d.tail, corner.vdd - tail_node, tail)?;

    // Form the gains
    let gm1 = m1.gm_id * half;
    let gm3 = m3.gm_id * half;
    let gm6 = m6.gm_id * second;
    let gm7 = m7.gm_id * second;
    let stage1 = gm1 / (m1.gds_id * half + m3.gds_id * half);
    let stage2 = gm6 / (m6.gds_id * second + m7.gds_id * second);
    let dc_gain = stage1 * stage2;

    // Sum the node capacitances
    let cc = caps.compensation as f64 * net.unit;
    let c_first = m6.cgg_w * d.second.width_um()
        + m1.cgd_w * d.pair.width_um()
        + m3.cgd_w * d.load.width_um()
        + JUNCTION_F_PER_UM * (d.pair.width_um() + d.load.width_um());
    let c_out = m6.cgd_w * d.second.width_um()
        + m7.cgd_w * d.source.width_um()
        + JUNCTION_F_PER_UM * (d.second.width_um() + d.source.width_um() + d.pull.width_um());

    // Estimate the nulling device in triode, its gate at VDD and its source at the first-stage output
    let g_null = triode_siemens_per_um(&tables.nfet, d.nulling.l_um, corner.vdd - first_output, first_output)?
        * d.nulling.width_um();
    let rz = 1.0 / g_null;

    // Build the op-amp's own response with the load of each connection
    let wu = gm1 / cc;
    let w1 = wu / dc_gain;
    let open_loop = |load: f64| {
        let cl = load + c_out;
        let w2 = gm6 * cc / (c_first * cl + cc * (c_first + cl));
        let w3 = 1.0 / (rz * c_first);
        let wz = 1.0 / (cc * (rz - 1.0 / gm6));
        (w2, w3, wz)
    };
    let (w2, w3, wz) = open_loop(net.amplify_load);
    let (ugf, pm) = crossover(|f| response(f, dc_gain, &[wz], &[w1, w2, w3]))?;
    let (loop_fc, loop_pm) = crossover(|f| response(f, net.beta * dc_gain, &[wz], &[w1, w2, w3]))?;
    let (u2, u3, uz) = open_loop(net.unity_load);
    let w_switch = 1.0 / (tables.unity_switch_ohm * net.summing);
    let (unity_fc, unity_pm) = crossover(|f| response(f, dc_gain, &[uz], &[w1, u2, u3, w_switch]))?;

    // Run the step model with the amplify loop's own poles
    let gbw = wu / (2.0 * PI);
    let lp = Loop {
        beta: net.beta,
        gbw_hz: gbw,
        p2_hz: w2 / (2.0 * PI),
        v_pair: 2.0 / m1.gm_id,
    };
    let step_v = step_size(design);
    let settle = step::settle_time(&lp, step_v, o.settle_error_mv * 1e-3)?;
    let charge = stored_charge(design, &net) / second;

    let current = o.ibias_ua * 1e-6 + tail + 2.0 * second + d.cmfb_tail.m as f64 * unit_current;
    Ok(Prediction {
        corner: corner.name.clone(),
        tail_ua: tail * 1e6,
        second_ua: second * 1e6,
        current_ua: current * 1e6,
        gm_pair_us: gm1 * 1e6,
        gm_load_us: gm3 * 1e6,
        gm_second_us: gm6 * 1e6,
        gm_source_us: gm7 * 1e6,
        stage1_db: 20.0 * stage1.log10(),
        stage2_db: 20.0 * stage2.log10(),
        dc_gain_db: 20.0 * dc_gain.log10(),
        gbw_hz: gbw,
        ugf_hz: ugf,
        pm_deg: pm,
        p2_hz: w2 / (2.0 * PI),
        nulling_ohm: rz,
        unity_switch_ohm: tables.unity_switch_ohm,
        loop_crossover_hz: loop_fc,
        loop_pm_deg: loop_pm,
        unity_crossover_hz: unity_fc,
        unity_pm_deg: unity_pm,
        slew_v_per_us: tail / cc * 1e-6,
        settle_ns: settle * 1e9,
        charge_ns: charge * 1e9,
        tail_headroom_v: corner.vdd - tail_node - (m5.vgs - m5.vt),
        first_output_v: first_output,
    })
}

/// Largest residue step at the output, the carry residue C1/(C2 + C3) of the reference
pub fn step_size(design: &Design) -> f64 {
    let caps = &design.capacitors;
    caps.c1_units as f64 / (caps.c2_units + caps.c3_units) as f64 * design.stage.full_scale_v
}

/// Charge that the next stage's input network holds against a full-scale change, per side
fn stored_charge(design: &Design, net: &Network) -> f64 {
    net.next_stage * design.stage.full_scale_v
}

/// Feedback factor of the amplify phase at one corner
pub fn feedback_factor(design: &Design, corner: &Corner, comparator_input_ff: f64) -> Result<f64, String> {
    Ok(network(design, corner, comparator_input_ff)?.beta)
}

/// Size the op-amp at the slow corner and predict it at every corner
pub fn size(design: &Design, corners: &[CornerTables], source: &str) -> Result<Sizing, String> {
    let o = &design.opamp;
    let slow = corners
        .iter()
        .find(|c| c.corner.name == o.slow_corner)
        .ok_or_else(|| format!("opamp.slow_corner {} is not a corner of the limits file", o.slow_corner))?;
    let grid = &slow.nfet.grid;
    let pair_l = grid_length("opamp.pair_length_um", o.pair_length_um, grid)?;
    let mut load_l = grid_length("opamp.load_length_um", o.load_length_um, grid)?;
    let mut second_l = grid_length("opamp.second_length_um", o.second_length_um, grid)?;
    let bias_l = grid_length("opamp.bias_length_um", o.bias_length_um, grid)?;
    let nulling_l = grid_length("opamp.nulling_length_um", o.nulling_length_um, grid)?;
    let finger = o.finger_um;
    if !(FINGER_RANGE_UM.0..=FINGER_RANGE_UM.1).contains(&finger) {
        return Err(format!(
            "opamp.finger_um = {finger} leaves the tables' width bin ({} to {} um)",
            FINGER_RANGE_UM.0, FINGER_RANGE_UM.1
        ));
    }

    // Derive the loop that the settling budget needs at the slow corner
    let net = network(design, &slow.corner, slow.comparator_input_ff)?;
    let step_v = step_size(design);
    let error = o.settle_error_mv * 1e-3;
    let window = (o.settle_ns - o.decision_ns) * 1e-9;
    let ratio = step::pole_ratio_for_margin(o.amplify_margin_deg)?;
    let pair_point = slow.pfet.at_gm_id(pair_l, 1.5, 0.0, o.pair_gm_id)?;
    let v_pair = 2.0 / o.pair_gm_id;
    let gbw = step::required_gbw(net.beta, v_pair, ratio, step_v, error, window)?;
    let target = Loop {
        beta: net.beta,
        gbw_hz: gbw,
        p2_hz: ratio * net.beta * gbw,
        v_pair,
    };
    let charge_current = stored_charge(design, &net) / (o.stored_charge_ns * 1e-9);
    let unit_current = o.ibias_ua * 1e-6 / o.bias_units as f64;

    // Size the pair for gm1 = 2π GBW Cc, with the tail a whole number of bias units
    let cc = o.compensation_units as f64 * net.unit;
    let gm1_needed = 2.0 * PI * gbw * cc;
    // Round the tail to an even count, so each load finger mirrors one unit
    let tail_units = 2 * (gm1_needed / o.pair_gm_id / unit_current).ceil().max(1.0) as u32;
    let tail = tail_units as f64 * unit_current;
    let pair = Mos::matched_fingers(Device::Pfet, tail / 2.0 / pair_point.id_w, pair_l, finger);

    let mut boost = 1.0;
    let mut iterations = 0;
    let mut last: Option<Sizing> = None;
    while iterations < MAX_ITERATIONS {
        iterations += 1;

        // Give each load finger one bias unit, as the CMFB diode carries at balance
        let load_point = slow.nfet.at_gm_id(load_l, 0.8, 0.0, o.load_gm_id)?;
        let load_finger = unit_current / load_point.id_w;
        let load = Mos::new(Device::Nfet, load_finger, load_l, tail_units / 2);
        let cmfb_half = o.cmfb_units / 2;
        let cmfb_diode = Mos::new(Device::Nfet, load_finger, load_l, cmfb_half);

        // Size the second stage for the pole ratio, then for the stored charge
        let second_point = slow.nfet.at_gm_id(second_l, 1.5, 0.0, o.second_gm_id)?;
        let p2 = boost * ratio * net.beta * gbw;
        let cl = net.amplify_load;
        let mut c_first = 0.0;
        let mut second_current = 0.0;
        for _ in 0..6 {
            let gm6 = 2.0 * PI * p2 * (c_first * cl + cc * (c_first + cl)) / cc;
            second_current = (gm6 / o.second_gm_id).max(charge_current);
            let width = second_current / second_point.id_w;
            c_first = second_point.cgg_w * width
                + pair_point.cgd_w * pair.width_um()
                + load_point.cgd_w * load.width_um()
                + JUNCTION_F_PER_UM * (pair.width_um() + load.width_um());
        }
        let source_units = (second_current / unit_current).ceil() as u32;
        let second_current = source_units as f64 * unit_current;
        let second = Mos::fingers(Device::Nfet, second_current / second_point.id_w, second_l, finger);
        let gm6 = o.second_gm_id * second_current;

        // Aim the nulling device at a multiple of 1/gm6
        let first_output = second_point.vgs;
        let per_um = triode_siemens_per_um(&slow.nfet, nulling_l, slow.corner.vdd - first_output, first_output)?;
        let nulling = Mos::fingers(Device::Nfet, gm6 / o.nulling_factor / per_um, nulling_l, finger);

        // Size each CMFB pair device at its own gm/ID on half of the CMFB tail
        let cmfb_point = slow.pfet.at_gm_id(pair_l, 1.5, 0.0, o.cmfb_gm_id)?;
        let cmfb_pair = Mos::fingers(
            Device::Pfet,
            cmfb_half as f64 * unit_current / cmfb_point.id_w,
            pair_l,
            finger,
        );

        // Let the clamp's pull devices sink twice the source's current at 1.5 V of gate drive
        let pull_point = slow.nfet.at_vgs(1.0, 1.5, 0.0, 1.5)?;
        let pull_fingers = (2.0 * second_current / (pull_point.id_w * finger)).ceil().max(1.0) as u32;

        let bias_mos = |m: u32| Mos::new(Device::Pfet, finger, bias_l, m);
        let devices = Devices {
            bias: bias_mos(o.bias_units),
            tail: bias_mos(tail_units),
            pair,
            load,
            second,
            source: bias_mos(source_units),
            nulling,
            cmfb_tail: bias_mos(o.cmfb_units),
            cmfb_pair,
            cmfb_diode,
            switch_n: Mos::new(Device::Nfet, 2.0, 0.5, 1),
            switch_p: Mos::new(Device::Pfet, 2.0, 0.5, 1),
            inverter_n: Mos::new(Device::Nfet, 2.0, 0.5, 1),
            inverter_p: Mos::new(Device::Pfet, 4.0, 0.5, 1),
            pd_switch: Mos::new(Device::Pfet, finger, 0.5, 1),
            pd_pullup: Mos::new(Device::Pfet, 2.0, 0.5, 1),
            park: Mos::new(Device::Nfet, 2.0, 0.5, 1),
            sense_path: Mos::new(Device::Nfet, 0.42, 20.0, 1),
            detector: Mos::new(Device::Pfet, finger, bias_l, DETECTOR_FINGERS),
            hold: Mos::new(Device::Nfet, 0.42, 20.0, 1),
            pull: Mos::new(Device::Nfet, finger, 1.0, pull_fingers),
        };
        let capacitors = Capacitors {
            unit_w_um: design.capacitors.unit_width_um,
            unit_l_um: design.capacitors.unit_length_um,
            compensation: o.compensation_units,
            sense: o.sense_units,
            refresh: o.refresh_units,
        };
        let requirement = Requirement {
            corner: slow.corner.name.clone(),
            beta: net.beta,
            comparator_input_ff: slow.comparator_input_ff,
            load_ff: net.amplify_load * 1e15,
            step_v,
            error_mv: o.settle_error_mv,
            window_ns: window * 1e9,
            v_linear: target.v_linear(),
            pole_ratio: ratio,
            gbw_hz: gbw,
            crossover_hz: target.crossover_hz(),
            tau_ns: target.tau() * 1e9,
            single_pole_ns: step::single_pole_time(target.tau(), step_v, target.v_linear(), error) * 1e9,
            stored_charge_pc: stored_charge(design, &net) * 1e12,
            charge_current_ua: charge_current * 1e6,
            gm1_us: gm1_needed * 1e6,
            gm6_us: gm6 * 1e6,
        };

        // Predict every corner and judge the sizing
        let predictions = corners
            .iter()
            .map(|c| predict(design, &devices, &capacitors, c))
            .collect::<Result<Vec<_>, _>>()?;
        let misses = judge(design, &requirement, &predictions);
        let gain_short = predictions
            .iter()
            .any(|p| p.dc_gain_db < DC_GAIN_LIMIT_DB + o.gain_margin_db);
        let margin_short = predictions.iter().any(|p| p.loop_pm_deg < o.amplify_margin_deg);
        let done = misses.is_empty();
        last = Some(Sizing {
            source: source.to_string(),
            iterations,
            devices,
            capacitors,
            requirement,
            predictions,
            misses,
        });
        if done {
            break;
        }

        // Lengthen the loads, then the second stage, for gain; raise gm6 for phase margin
        if gain_short {
            if let Some(l) = longer(load_l, grid) {
                load_l = l;
            } else if let Some(l) = longer(second_l, grid) {
                second_l = l;
            }
        }
        if margin_short {
            boost *= 1.15;
        }
        if !gain_short && !margin_short {
            break;
        }
    }
    last.ok_or_else(|| "the sizer made no pass".to_string())
}

/// Misses of the predictions against the design's targets
pub fn judge(design: &Design, requirement: &Requirement, predictions: &[Prediction]) -> Vec<String> {
    let o = &design.opamp;
    let mut misses = Vec::new();
    for p in predictions {
        let gain_floor = DC_GAIN_LIMIT_DB + o.gain_margin_db;
        if p.dc_gain_db < gain_floor {
            misses.push(format!(
                "{}: DC gain {:.1} dB is below {gain_floor:.1} dB",
                p.corner, p.dc_gain_db
            ));
        }
        if p.loop_pm_deg < o.amplify_margin_deg {
            misses.push(format!(
                "{}: amplify phase margin {:.1} degrees is below {:.1}",
                p.corner, p.loop_pm_deg, o.amplify_margin_deg
            ));
        }
        if p.unity_pm_deg < o.unity_margin_deg {
            misses.push(format!(
                "{}: unity-gain phase margin {:.1} degrees is below {:.1}",
                p.corner, p.unity_pm_deg, o.unity_margin_deg
            ));
        }
        if p.settle_ns > requirement.window_ns {
            misses.push(format!(
                "{}: settling takes {:.1} ns of the {:.1} ns window",
                p.corner, p.settle_ns, requirement.window_ns
            ));
        }
    }
    misses
}

impl Sizing {
    pub fn load(path: &Path) -> Result<Sizing, String> {
        crate::read_json(path)
    }

    pub fn to_json(&self) -> String {
        crate::json_text(self)
    }

    /// Plain-text report of the requirement and every corner's predictions
    pub fn report(&self) -> String {
        let r = &self.requirement;
        let mut out = format!(
            "mx2_opamp sizing from {} in {} passes\n\n",
            self.source, self.iterations
        );
        out += &format!("Requirement at {}\n", r.corner);
        for (name, value, unit) in [
            ("feedback factor", r.beta, ""),
            ("comparator input per side", r.comparator_input_ff, "fF"),
            ("load per side", r.load_ff, "fF"),
            ("step", r.step_v, "V"),
            ("settling error", r.error_mv, "mV"),
            ("window", r.window_ns, "ns"),
            ("end of slewing V_L", r.v_linear, "V"),
            ("second pole over beta GBW", r.pole_ratio, ""),
            ("required GBW", r.gbw_hz / 1e6, "MHz"),
            ("loop crossover", r.crossover_hz / 1e6, "MHz"),
            ("tau", r.tau_ns, "ns"),
            ("single-pole settling", r.single_pole_ns, "ns"),
            ("stored charge per side", r.stored_charge_pc, "pC"),
            ("current for the stored charge", r.charge_current_ua, "uA"),
            ("gm1", r.gm1_us, "uS"),
            ("gm6", r.gm6_us, "uS"),
        ] {
            out += &format!("  {name:<32} {value:>10.4} {unit}\n");
        }

        out += "\nDevices (fingers x W/L in um)\n";
        let d = &self.devices;
        for (name, mos) in device_list(d) {
            out += &format!(
                "  {name:<12} {} {:>3} x {:>6.2}/{:<5}\n",
                mos.device.name(),
                mos.m,
                mos.w_um,
                mos.l_um
            );
        }
        let c = &self.capacitors;
        out += &format!(
            "  Cc {} units, CMFB sense {} units, refresh {} units\n",
            c.compensation, c.sense, c.refresh
        );

        out += "\nPredicted at each corner\n";
        let header: Vec<&str> = self.predictions.iter().map(|p| p.corner.as_str()).collect();
        out += &format!(
            "  {:<28}{}\n",
            "",
            header.iter().map(|h| format!("{h:>12}")).collect::<String>()
        );
        let rows: [(&str, fn(&Prediction) -> f64); 21] = [
            ("supply current (uA)", |p| p.current_ua),
            ("tail (uA)", |p| p.tail_ua),
            ("second stage per side (uA)", |p| p.second_ua),
            ("gm pair (uS)", |p| p.gm_pair_us),
            ("gm load (uS)", |p| p.gm_load_us),
            ("gm second (uS)", |p| p.gm_second_us),
            ("gm source (uS)", |p| p.gm_source_us),
            ("stage 1 gain (dB)", |p| p.stage1_db),
            ("stage 2 gain (dB)", |p| p.stage2_db),
            ("DC gain (dB)", |p| p.dc_gain_db),
            ("GBW gm1/Cc (MHz)", |p| p.gbw_hz / 1e6),
            ("op-amp UGF (MHz)", |p| p.ugf_hz / 1e6),
            ("op-amp phase margin (deg)", |p| p.pm_deg),
            ("loop crossover (MHz)", |p| p.loop_crossover_hz / 1e6),
            ("loop phase margin (deg)", |p| p.loop_pm_deg),
            ("unity phase margin (deg)", |p| p.unity_pm_deg),
            ("nulling device (ohm)", |p| p.nulling_ohm),
            ("unity-gain switch (ohm)", |p| p.unity_switch_ohm),
            ("slew rate (V/us)", |p| p.slew_v_per_us),
            ("settling (ns)", |p| p.settle_ns),
            ("stored charge (ns)", |p| p.charge_ns),
        ];
        for (name, get) in rows {
            out += &format!(
                "  {name:<28}{}\n",
                self.predictions
                    .iter()
                    .map(|p| format!("{:>12.3}", get(p)))
                    .collect::<String>()
            );
        }
        out += &format!(
            "  {:<28}{}\n",
            "tail headroom (V)",
            self.predictions
                .iter()
                .map(|p| format!("{:>12.3}", p.tail_headroom_v))
                .collect::<String>()
        );

        if self.misses.is_empty() {
            out += "\nEvery target is met in the prediction.\n";
        } else {
            out += "\n";
            for miss in &self.misses {
                out += &format!("MISS {miss}\n");
            }
        }
        out
    }
}

/// Devices by name, in netlist order
pub fn device_list(d: &Devices) -> Vec<(&'static str, &Mos)> {
    vec![
        ("bias", &d.bias),
        ("tail", &d.tail),
        ("pair", &d.pair),
        ("load", &d.load),
        ("second", &d.second),
        ("source", &d.source),
        ("nulling", &d.nulling),
        ("cmfb_tail", &d.cmfb_tail),
        ("cmfb_pair", &d.cmfb_pair),
        ("cmfb_diode", &d.cmfb_diode),
        ("switch_n", &d.switch_n),
        ("switch_p", &d.switch_p),
        ("inverter_n", &d.inverter_n),
        ("inverter_p", &d.inverter_p),
        ("pd_switch", &d.pd_switch),
        ("pd_pullup", &d.pd_pullup),
        ("park", &d.park),
        ("sense_path", &d.sense_path),
        ("detector", &d.detector),
        ("hold", &d.hold),
        ("pull", &d.pull),
    ]
}
