//! Comparator sizing from the gm/ID tables

use crate::design::Design;
use crate::sizing::opamp::{grid_length, CornerTables, Mos};
use crate::sizing::tables::{Device, Table};
use serde::{Deserialize, Serialize};
use std::f64::consts::PI;
use std::path::Path;

pub const CELL_NAME: &str = "mx2_comparator";
pub const PORTS: [&str; 9] = ["INP", "INN", "PHI1E", "D", "DB", "PD", "IBIAS", "VDD", "VSS"];

/// Most sizing passes before the sizer gives up
pub const MAX_PASSES: u32 = 40;

/// Drain junction capacitance per um of width, an estimate the tables do not carry
const JUNCTION_F_PER_UM: f64 = 1.0e-15;

/// Gate-drain overlap per um of width, the kit's cgdo of the g5v0d10v5 devices, which the tables' Cgd leaves out
const OVERLAP_F_PER_UM: f64 = 0.434e-15;

/// Finger of every latch and logic device, W and L in um
const LATCH_FINGER: (f64, f64) = (10.0, 0.5);

/// Drain voltages of the load curve: the origin and the tables' VDS points
const LOAD_VDS: [f64; 5] = [0.0, 0.3, 0.8, 1.5, 2.5];

/// Pair mismatch constants of threshold voltage in mV um
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Constants {
    pub nfet_pair_mv_um: f64,
    pub pfet_pair_mv_um: f64,
}

/// Every transistor of the comparator by its role
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Devices {
    pub bias: Mos,
    pub pd_switch: Mos,
    pub pd_pullup: Mos,
    pub nbias_source: Mos,
    pub nbias_diode: Mos,
    pub park: Mos,
    pub tail: Mos,
    pub pair: Mos,
    pub load: Mos,
    pub latch_switch: Mos,
    pub latch_limit: Mos,
    pub latch_input: Mos,
    pub latch_cross_n: Mos,
    pub latch_cross_p: Mos,
    pub latch_reset: Mos,
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    pub gate_n: Mos,
    pub gate_p: Mos,
}

/// Predicted figures at one corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Prediction {
    pub corner: String,
    pub tail_ua: f64,
    pub current_ua: f64,
    pub tail_node_v: f64,
    pub load_drop_v: f64,
    /// Drop across a load that carries the whole tail current, None beyond the tables' last VDS
    pub full_drop_v: Option<f64>,
    pub headroom_v: f64,
    pub gm_pair_us: f64,
    pub gds_pair_us: f64,
    pub gm_load_us: f64,
    pub gds_load_us: f64,
    pub gain: f64,
    pub bandwidth_hz: f64,
    pub input_ff: f64,
    pub sigma_pair_mv: f64,
    pub sigma_load_mv: f64,
    pub sigma_latch_mv: f64,
    pub sigma_mv: f64,
    pub limit_ua: f64,
    pub integration_gain: f64,
    pub tau_latch_ns: f64,
    pub gate_ns: f64,
    pub decision_ns: f64,
}

/// The sized comparator with its predictions
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sizing {
    pub source: String,
    pub passes: u32,
    pub constants: Constants,
    pub sigma_target_mv: f64,
    pub devices: Devices,
    pub predictions: Vec<Prediction>,
    pub misses: Vec<String>,
}

/// Quadratic through three points, evaluated with its slope at x
fn quadratic(points: [(f64, f64); 3], x: f64) -> (f64, f64) {
    let [(x0, y0), (x1, y1), (x2, y2)] = points;
    let l0 = (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2));
    let l1 = (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2));
    let l2 = (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
    let d0 = ((x - x1) + (x - x2)) / ((x0 - x1) * (x0 - x2));
    let d1 = ((x - x0) + (x - x2)) / ((x1 - x0) * (x1 - x2));
    let d2 = ((x - x0) + (x - x1)) / ((x2 - x0) * (x2 - x1));
    (y0 * l0 + y1 * l1 + y2 * l2, y0 * d0 + y1 * d1 + y2 * d2)
}

/// Current, gm and gds per um of a load with its gate at VSS, as a function of its drop
///
/// The curve is one quadratic through the origin, 0.3 and 0.8 V, which is exact for a square-law
/// device in triode, and straight lines through the table's points at 0.8, 1.5 and 2.5 V, where the
/// device saturates. A quadratic there would peak and fall before 2.5 V.
pub struct LoadCurve {
    current: [f64; 5],
    gm: [f64; 5],
}

impl LoadCurve {
    pub fn new(table: &Table, length_um: f64, vdd: f64) -> Result<LoadCurve, String> {
        let mut current = [0.0; 5];
        let mut gm = [0.0; 5];
        for (k, &vds) in LOAD_VDS.iter().enumerate().skip(1) {
            let point = table.at_vgs(length_um, vds, 0.0, vdd)?;
            current[k] = point.id_w;
            gm[k] = point.gm_id * point.id_w;
        }
        if current.windows(2).any(|w| w[1] <= w[0]) {
            return Err(format!(
                "the load's current does not rise with its drop at VGS = {vdd} V ({current:?} A/um)"
            ));
        }
        Ok(LoadCurve { current, gm })
    }

    fn piece(values: &[f64; 5], v: f64) -> (f64, f64) {
        let at = |k: usize| (LOAD_VDS[k], values[k]);
        if v <= LOAD_VDS[2] {
            return quadratic([at(0), at(1), at(2)], v);
        }
        let k = if v <= LOAD_VDS[3] { 2 } else { 3 };
        let slope = (values[k + 1] - values[k]) / (LOAD_VDS[k + 1] - LOAD_VDS[k]);
        (values[k] + slope * (v - LOAD_VDS[k]), slope)
    }

    /// Current per um and gds per um at a drop of v
    pub fn current(&self, v: f64) -> (f64, f64) {
        LoadCurve::piece(&self.current, v)
    }

    /// gm per um at a drop of v
    pub fn gm(&self, v: f64) -> f64 {
        LoadCurve::piece(&self.gm, v).0
    }

    /// Drop at which `width_um` carries `amperes`, or None beyond the curve's last point
    pub fn drop_for(&self, width_um: f64, amperes: f64) -> Option<f64> {
        let last = LOAD_VDS[4];
        if width_um * self.current(last).0 < amperes {
            return None;
        }
        let (mut low, mut high) = (0.0, last);
        for _ in 0..60 {
            let mid = 0.5 * (low + high);
            if width_um * self.current(mid).0 < amperes {
                low = mid;
            } else {
                high = mid;
            }
        }
        Some(0.5 * (low + high))
    }
}

/// Bias unit current in amperes, the op-amp's IBIAS over its bias fingers
fn unit_current(design: &Design) -> f64 {
    design.opamp.ibias_ua * 1e-6 / design.opamp.bias_units as f64
}

fn latch(device: Device, fingers: u32) -> Mos {
    Mos::new(device, LATCH_FINGER.0, LATCH_FINGER.1, fingers)
}

/// Devices for a pair of `pair_fingers` and a load of `load_w_um`
fn devices(design: &Design, pair_fingers: u32, load_w_um: f64) -> Devices {
    let o = &design.opamp;
    let c = &design.comparator;
    let finger = o.finger_um;
    let bias_l = o.bias_length_um;
    Devices {
        bias: Mos::new(Device::Pfet, finger, bias_l, o.bias_units),
        pd_switch: Mos::new(Device::Pfet, finger, 0.5, 1),
        pd_pullup: Mos::new(Device::Pfet, 2.0, 0.5, 1),
        nbias_source: Mos::new(Device::Pfet, finger, bias_l, c.nbias_units),
        nbias_diode: Mos::new(Device::Nfet, finger, bias_l, c.nbias_units),
        park: Mos::new(Device::Nfet, 2.0, 0.5, 1),
        tail: Mos::new(Device::Nfet, finger, bias_l, c.tail_units),
        pair: Mos::new(Device::Nfet, finger, c.pair_length_um, pair_fingers),
        load: Mos::new(Device::Pfet, load_w_um, c.load_length_um, 1),
        latch_switch: latch(Device::Nfet, c.latch_switch_fingers),
        latch_limit: latch(Device::Nfet, c.latch_limit_fingers),
        latch_input: latch(Device::Nfet, c.latch_input_fingers),
        latch_cross_n: latch(Device::Nfet, c.latch_cross_fingers),
        latch_cross_p: latch(Device::Pfet, c.latch_cross_fingers),
        latch_reset: Mos::new(Device::Pfet, 2.0, 0.5, 1),
        inverter_n: Mos::new(Device::Nfet, 2.0, 0.5, 1),
        inverter_p: Mos::new(Device::Pfet, 4.0, 0.5, 1),
        gate_n: Mos::new(Device::Nfet, 2.0, 0.5, 1),
        gate_p: Mos::new(Device::Pfet, 8.0, 0.5, 1),
    }
}

fn area_um2(mos: &Mos) -> f64 {
    mos.width_um() * mos.l_um
}

/// Threshold mismatch of a pair of such devices in mV
fn pair_sigma(constant_mv_um: f64, mos: &Mos) -> f64 {
    constant_mv_um / area_um2(mos).sqrt()
}

/// Operating point and predicted figures of a sized comparator at one corner
pub fn predict(
    design: &Design,
    d: &Devices,
    constants: &Constants,
    tables: &CornerTables,
) -> Result<Prediction, String> {
    let c = &design.comparator;
    let corner = &tables.corner;
    let vdd = corner.vdd;
    let vcm = design.stage.vcm_v;
    let nfet = tables.table(Device::Nfet);
    let pfet = tables.table(Device::Pfet);
    let unit = unit_current(design);
    let tail = d.tail.m as f64 * unit;
    let half = tail / 2.0;
    let clamp = |v: f64, axis: &[f64]| v.clamp(axis[0], axis[axis.len() - 1]);

    // Find the load's drop, then place the pair's common source from its own VGS
    let curve = LoadCurve::new(pfet, d.load.l_um, vdd)?;
    let drop = curve.drop_for(d.load.width_um(), half).ok_or_else(|| {
        format!(
            "{}: the load cannot carry {:.1} uA within {} V",
            corner.name,
            half * 1e6,
            LOAD_VDS[4]
        )
    })?;
    let output = vdd - drop;
    let density = half / d.pair.width_um();
    let mut tail_node = 0.5;
    let mut pair = nfet.at_id_w(d.pair.l_um, 1.5, 0.0, density)?;
    for _ in 0..4 {
        let vsb = clamp(tail_node, &nfet.grid.vsb);
        let vds = clamp(output - tail_node, &nfet.grid.vds);
        pair = nfet.at_id_w(d.pair.l_um, vds, vsb, density)?;
        tail_node = vcm - pair.vgs;
    }
    let full_drop = curve.drop_for(d.load.width_um(), tail);

    // Form the gain and the output pole
    let gm1 = pair.gm_id * half;
    let gds1 = pair.gds_id * half;
    let (_, gds_per_um) = curve.current(drop);
    let gds_load = gds_per_um * d.load.width_um();
    let gm_load = curve.gm(drop) * d.load.width_um();
    let gain = gm1 / (gds1 + gds_load);
    let load_point = pfet.at_vgs(d.load.l_um, clamp(drop, &pfet.grid.vds), 0.0, vdd)?;
    let latch_gate = nfet.at_vgs(LATCH_FINGER.1, 0.8, 0.0, vdd / 2.0)?;
    let c_out = (pair.cgd_w + OVERLAP_F_PER_UM) * d.pair.width_um()
        + JUNCTION_F_PER_UM * (d.pair.width_um() + d.load.width_um())
        + load_point.cgg_w * d.load.width_um() / 2.0
        + latch_gate.cgg_w * d.latch_input.width_um();
    let bandwidth = (gds1 + gds_load) / (2.0 * PI * c_out);
    let input = pair.cgg_w * d.pair.width_um() + (pair.cgd_w + OVERLAP_F_PER_UM) * d.pair.width_um() * gain;

    // Take the latch's current from its limiter, whose gate sits at the bias diode's VGS
    let diode = nfet.at_id_w(
        d.nbias_diode.l_um,
        0.8,
        0.0,
        d.nbias_diode.m as f64 * unit / d.nbias_diode.width_um(),
    )?;
    let limiter = nfet.at_vgs(d.latch_limit.l_um, 0.8, 0.0, diode.vgs)?;
    let limit = limiter.id_w * d.latch_limit.width_um();

    // Integrate the input on the latch's first nodes until the cross pair turns on, then regenerate
    let input_point = nfet.at_id_w(LATCH_FINGER.1, 0.8, 0.0, limit / 2.0 / d.latch_input.width_um())?;
    let cross_n = nfet.at_vgs(LATCH_FINGER.1, vdd / 2.0, 0.0, vdd / 2.0)?;
    let cross_p = pfet.at_vgs(LATCH_FINGER.1, vdd / 2.0, 0.0, vdd / 2.0)?;
    let integration_gain = input_point.gm_id * cross_n.vt;
    let c_first = JUNCTION_F_PER_UM * (d.latch_input.width_um() + d.latch_cross_n.width_um())
        + input_point.cgd_w * d.latch_input.width_um()
        + cross_n.cgg_w * d.latch_cross_n.width_um() / 2.0;
    let integration = c_first * cross_n.vt / (limit / 2.0);
    let inverter_gate = nfet.at_vgs(LATCH_FINGER.1, 0.8, 0.0, vdd / 2.0)?.cgg_w * d.inverter_n.width_um()
        + pfet.at_vgs(LATCH_FINGER.1, 0.8, 0.0, vdd / 2.0)?.cgg_w * d.inverter_p.width_um();
    let c_node = cross_n.cgg_w * d.latch_cross_n.width_um()
        + cross_p.cgg_w * d.latch_cross_p.width_um()
        + JUNCTION_F_PER_UM * (d.latch_cross_n.width_um() + d.latch_cross_p.width_um() + d.latch_reset.width_um())
        + inverter_gate;
    let gm_regen = cross_n.gm_id * cross_n.id_w * d.latch_cross_n.width_um()
        + cross_p.gm_id * cross_p.id_w * d.latch_cross_p.width_um();
    let tau = c_node / gm_regen;
    // Sum the offset: the pair, the loads through gm_load/gm1, and the latch through the gain
    // The cross pairs act after the input pair has integrated, so the integration gain divides them.
    let sigma_pair = pair_sigma(constants.nfet_pair_mv_um, &d.pair);
    let sigma_load = pair_sigma(constants.pfet_pair_mv_um, &d.load) * gm_load / gm1;
    let cross = (pair_sigma(constants.nfet_pair_mv_um, &d.latch_cross_n).powi(2)
        + pair_sigma(constants.pfet_pair_mv_um, &d.latch_cross_p).powi(2))
    .sqrt();
    let latch_own =
        (pair_sigma(constants.nfet_pair_mv_um, &d.latch_input).powi(2) + (cross / integration_gain).powi(2)).sqrt();
    let sigma_latch = latch_own / gain;
    let sigma = (sigma_pair.powi(2) + sigma_load.powi(2) + sigma_latch.powi(2)).sqrt();

    let start = integration_gain * gain * c.overdrive_mv * 1e-3;
    let regeneration = tau * ((vdd / 2.0) / start).ln().max(0.0);

    // Add three gate delays: the strobe's inverter, the buffer and the SR latch's gate
    let on = nfet.at_vgs(LATCH_FINGER.1, vdd / 2.0, 0.0, vdd)?;
    let gate = 2.0 * inverter_gate * (vdd / 2.0) / (on.id_w * d.inverter_n.width_um());
    let decision = 3.0 * gate + integration + regeneration;

    let current = design.opamp.ibias_ua * 1e-6 + d.nbias_source.m as f64 * unit + tail;
    Ok(Prediction {
        corner: corner.name.clone(),
        tail_ua: tail * 1e6,
        current_ua: current * 1e6,
        tail_node_v: tail_node,
        load_drop_v: drop,
        full_drop_v: full_drop,
        headroom_v: vdd - tail_node - 2.0 / pair.gm_id,
        gm_pair_us: gm1 * 1e6,
        gds_pair_us: gds1 * 1e6,
        gm_load_us: gm_load * 1e6,
        gds_load_us: gds_load * 1e6,
        gain,
        bandwidth_hz: bandwidth,
        input_ff: input * 1e15,
        sigma_pair_mv: sigma_pair,
        sigma_load_mv: sigma_load,
        sigma_latch_mv: sigma_latch,
        sigma_mv: sigma,
        limit_ua: limit * 1e6,
        integration_gain,
        tau_latch_ns: tau * 1e9,
        gate_ns: gate * 1e9,
        decision_ns: decision * 1e9,
    })
}

/// The prediction with the largest value of a figure, a NaN above every number; the first of equals
pub fn worst(predictions: &[Prediction], figure: fn(&Prediction) -> f64) -> Option<&Prediction> {
    let mut found: Option<&Prediction> = None;
    for p in predictions {
        let above = |f: &Prediction| {
            let (new, old) = (figure(p), figure(f));
            new > old || (new.is_nan() && !old.is_nan())
        };
        if found.is_none_or(above) {
            found = Some(p);
        }
    }
    found
}

/// Size the comparator: the load at the slow corner, then the pair for the offset target at the worst corner
pub fn size(design: &Design, corners: &[CornerTables], constants: &Constants, source: &str) -> Result<Sizing, String> {
    let c = &design.comparator;
    let slow = corners
        .iter()
        .find(|t| t.corner.name == design.opamp.slow_corner)
        .ok_or_else(|| {
            format!(
                "opamp.slow_corner {} is not a corner of the limits file",
                design.opamp.slow_corner
            )
        })?;
    let grid = &slow.nfet.grid;
    grid_length("comparator.pair_length_um", c.pair_length_um, grid)?;
    grid_length("comparator.load_length_um", c.load_length_um, grid)?;
    let finger_area = design.opamp.finger_um * c.pair_length_um;

    // Refuse an odd latch pair, which the interleaved ABBA row cannot centre
    for (name, fingers) in [
        ("latch_input_fingers", c.latch_input_fingers),
        ("latch_cross_fingers", c.latch_cross_fingers),
    ] {
        if !fingers.is_multiple_of(2) {
            return Err(format!(
                "comparator.{name} = {fingers} must be even, because each latch pair is drawn interleaved ABBA"
            ));
        }
    }

    // Size the load for its drop at half the tail current at the slow corner
    let half = c.tail_units as f64 * unit_current(design) / 2.0;
    let curve = LoadCurve::new(&slow.pfet, c.load_length_um, slow.corner.vdd)?;
    if c.load_drop_v >= LOAD_VDS[4] {
        return Err(format!(
            "comparator.load_drop_v = {} V lies beyond the tables' last VDS ({} V)",
            c.load_drop_v, LOAD_VDS[4]
        ));
    }
    // Round up to the 5 nm grid, so the drop stays at or below the design's
    let load_w = (half / curve.current(c.load_drop_v).0 * 200.0).ceil() / 200.0;

    // Start from the pair alone and add fingers until the pair's share, beside the loads and the latch, is met
    // The latch's share falls as fingers are added, because the gain rises, so the first count that
    // meets its own need is the least. Counts stay even, because the pair is drawn interleaved ABBA.
    let fingers_for = |sigma: f64| {
        2 * ((constants.nfet_pair_mv_um / sigma).powi(2) / finger_area / 2.0)
            .ceil()
            .max(1.0) as u32
    };
    let mut fingers = fingers_for(c.sigma_target_mv);
    let mut last = String::new();
    for pass in 1..=MAX_PASSES {
        if fingers as f64 * finger_area > c.max_pair_area_um2 {
            return Err(format!(
                "the offset target of {} mV cannot be met within the allowed gate area of {} um2 per input device{last}",
                c.sigma_target_mv, c.max_pair_area_um2
            ));
        }
        let sized = devices(design, fingers, load_w);
        let predictions = corners
            .iter()
            .map(|t| predict(design, &sized, constants, t))
            .collect::<Result<Vec<_>, _>>()?;
        let others = |p: &Prediction| (p.sigma_load_mv.powi(2) + p.sigma_latch_mv.powi(2)).sqrt();
        let worst_others = worst(&predictions, others).ok_or("no corner to size the comparator at")?;
        let rest = others(worst_others);
        let worst_sigma = worst(&predictions, |p| p.sigma_mv).ok_or("no corner to size the comparator at")?;
        last = format!(
            " ({:.0} um2 gives {:.3} mV at {}: pair {:.3}, loads {:.3}, latch {:.3} mV)",
            fingers as f64 * finger_area,
            worst_sigma.sigma_mv,
            worst_sigma.corner,
            worst_sigma.sigma_pair_mv,
            worst_sigma.sigma_load_mv,
            worst_sigma.sigma_latch_mv
        );
        if rest < c.sigma_target_mv && fingers_for((c.sigma_target_mv.powi(2) - rest.powi(2)).sqrt()) <= fingers {
            let misses = judge(design, &predictions);
            return Ok(Sizing {
                source: source.to_string(),
                passes: pass,
                constants: *constants,
                sigma_target_mv: c.sigma_target_mv,
                devices: sized,
                predictions,
                misses,
            });
        }
        fingers += 2;
    }
    Err(format!(
        "the input pair did not settle in {MAX_PASSES} passes (last {fingers} fingers)"
    ))
}

/// Misses of the predictions against the design's targets
pub fn judge(design: &Design, predictions: &[Prediction]) -> Vec<String> {
    let c = &design.comparator;
    let mut misses = Vec::new();
    for p in predictions {
        if !(p.sigma_mv <= c.sigma_target_mv) {
            misses.push(format!(
                "{}: offset sigma {:.3} mV is above the target of {} mV",
                p.corner, p.sigma_mv, c.sigma_target_mv
            ));
        }
        if !(p.decision_ns <= c.decision_limit_ns) {
            misses.push(format!(
                "{}: decision time {:.2} ns is above {} ns",
                p.corner, p.decision_ns, c.decision_limit_ns
            ));
        }
        match p.full_drop_v {
            Some(v) if v < p.headroom_v => {}
            Some(v) => misses.push(format!(
                "{}: the whole tail current drops {v:.2} V across a load, which leaves the pair out of saturation ({:.2} V of room)",
                p.corner, p.headroom_v
            )),
            None => misses.push(format!(
                "{}: a load cannot carry the whole tail current within {} V",
                p.corner, LOAD_VDS[4]
            )),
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

    /// Input capacitance per side at a corner, in fF
    pub fn input_ff(&self, corner: &str) -> Result<f64, String> {
        self.predictions
            .iter()
            .find(|p| p.corner == corner)
            .map(|p| p.input_ff)
            .ok_or_else(|| format!("the comparator sizing has no corner {corner}"))
    }

    /// Plain-text report of the devices and every corner's predictions
    pub fn report(&self) -> String {
        let mut out = format!(
            "mx2_comparator sizing from {} in {} passes\n\n",
            self.source, self.passes
        );
        out += &format!(
            "Pair mismatch constants: nfet {:.2} mV um, pfet {:.2} mV um; offset target {} mV\n",
            self.constants.nfet_pair_mv_um, self.constants.pfet_pair_mv_um, self.sigma_target_mv
        );
        out += "\nDevices (fingers x W/L in um)\n";
        for (name, mos) in device_list(&self.devices) {
            out += &format!(
                "  {name:<14} {} {:>3} x {:>6.2}/{:<5}\n",
                mos.device.name(),
                mos.m,
                mos.w_um,
                mos.l_um
            );
        }

        out += "\nPredicted at each corner\n";
        out += &format!(
            "  {:<34}{}\n",
            "",
            self.predictions
                .iter()
                .map(|p| format!("{:>12}", p.corner))
                .collect::<String>()
        );
        let rows: [(&str, fn(&Prediction) -> f64); 21] = [
            ("static current (uA)", |p| p.current_ua),
            ("preamplifier tail (uA)", |p| p.tail_ua),
            ("tail node (V)", |p| p.tail_node_v),
            ("load drop (V)", |p| p.load_drop_v),
            ("room for the full-current drop (V)", |p| p.headroom_v),
            ("gm pair (uS)", |p| p.gm_pair_us),
            ("gds pair (uS)", |p| p.gds_pair_us),
            ("gm load (uS)", |p| p.gm_load_us),
            ("gds load (uS)", |p| p.gds_load_us),
            ("preamplifier gain", |p| p.gain),
            ("preamplifier bandwidth (MHz)", |p| p.bandwidth_hz / 1e6),
            ("input capacitance per side (fF)", |p| p.input_ff),
            ("offset sigma, pair (mV)", |p| p.sigma_pair_mv),
            ("offset sigma, loads (mV)", |p| p.sigma_load_mv),
            ("offset sigma, latch (mV)", |p| p.sigma_latch_mv),
            ("offset sigma (mV)", |p| p.sigma_mv),
            ("latch current limit (uA)", |p| p.limit_ua),
            ("latch integration gain", |p| p.integration_gain),
            ("latch time constant (ns)", |p| p.tau_latch_ns),
            ("gate delay (ns)", |p| p.gate_ns),
            ("decision time (ns)", |p| p.decision_ns),
        ];
        for (name, get) in rows {
            out += &format!(
                "  {name:<34}{}\n",
                self.predictions
                    .iter()
                    .map(|p| format!("{:>12.3}", get(p)))
                    .collect::<String>()
            );
        }
        out += &format!(
            "  {:<34}{}\n",
            "full-current drop (V)",
            self.predictions
                .iter()
                .map(|p| match p.full_drop_v {
                    Some(v) => format!("{v:>12.3}"),
                    None => format!("{:>12}", format!("> {}", LOAD_VDS[4])),
                })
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
        ("pd_switch", &d.pd_switch),
        ("pd_pullup", &d.pd_pullup),
        ("nbias_source", &d.nbias_source),
        ("nbias_diode", &d.nbias_diode),
        ("park", &d.park),
        ("tail", &d.tail),
        ("pair", &d.pair),
        ("load", &d.load),
        ("latch_switch", &d.latch_switch),
        ("latch_limit", &d.latch_limit),
        ("latch_input", &d.latch_input),
        ("latch_cross_n", &d.latch_cross_n),
        ("latch_cross_p", &d.latch_cross_p),
        ("latch_reset", &d.latch_reset),
        ("inverter_n", &d.inverter_n),
        ("inverter_p", &d.inverter_p),
        ("gate_n", &d.gate_n),
        ("gate_p", &d.gate_p),
    ]
}
