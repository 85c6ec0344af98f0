//! Stage sizing: switches, gating logic and bias

use crate::corners::Corner;
use crate::design::Design;
use crate::sizing::comparator;
use crate::sizing::kit_facts;
use crate::sizing::opamp::{self, CornerTables, Mos};
use crate::sizing::step::{self, Loop};
use crate::sizing::switches::{self, TimePoint};
use crate::sizing::tables::{Device, Table};
use serde::{Deserialize, Serialize};
use std::f64::consts::PI;
use std::path::Path;

pub const CELL_NAME: &str = "mx2_stage";
pub const PORTS: [&str; 17] = [
    "VINP", "VINN", "VOUTP", "VOUTN", "D", "REFP", "REFN", "VCM", "PHI1", "PHI1E", "PHI2", "CAL", "DCAL", "PD",
    "IBIAS", "VDD", "VSS",
];

/// Fingers of switch gate that one nfet finger of a driver drives
pub const DRIVE_FANOUT: u32 = 8;

/// Rule that sizes a switch
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Rule {
    /// Keeps the sample phase's phase margin and stays below switches.unity_max_ohm
    Margin,
    /// Time constant with its plate at most switches.tau_fraction of the amplify loop's
    Loop,
    /// Settles a full-scale step to the design's settling error within the sample window
    Window,
}

impl Rule {
    pub fn text(&self) -> &'static str {
        match self {
            Rule::Margin => "sample-phase margin",
            Rule::Loop => "fraction of loop tau",
            Rule::Window => "sample window",
        }
    }
}

/// Plate that a switch charges
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Plate {
    Summing,
    C1,
    C2,
    C3,
}

/// Every switch of one side of the stage: name, rule, plate, and where it works
const KINDS: [(&str, Rule, Plate, Where); 7] = [
    ("unity", Rule::Margin, Plate::Summing, Where::Vcm),
    ("input", Rule::Loop, Plate::C1, Where::Span),
    ("reference", Rule::Loop, Plate::C1, Where::References),
    ("feedback_c2", Rule::Loop, Plate::C2, Where::Span),
    ("feedback_c3", Rule::Loop, Plate::C3, Where::Span),
    ("cal", Rule::Window, Plate::C1, Where::Vcm),
    ("c3_sample", Rule::Window, Plate::C3, Where::Vcm),
];

/// Voltages at which a switch works
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Where {
    /// At VCM only
    Vcm,
    /// Over the single-ended signal span, VCM and half the full scale either side
    Span,
    /// At REFP and REFN
    References,
}

/// Measured one-finger resistance of a transmission gate at one corner, by node voltage
#[derive(Debug, Clone, PartialEq)]
pub struct OneFinger {
    pub corner: Corner,
    pub ohms: Vec<(f64, f64)>,
}

impl OneFinger {
    /// Largest resistance over the given voltages, with the voltage where it lies
    pub fn worst(&self, volts: &[f64]) -> Result<(f64, f64), String> {
        let mut worst: Option<(f64, f64)> = None;
        for &v in volts {
            let (_, ohm) = self
                .ohms
                .iter()
                .find(|(at, _)| (at - v).abs() < 1e-9)
                .ok_or_else(|| format!("no switch resistance measured at {v} V at {}", self.corner.name))?;
            if !(ohm.is_finite() && *ohm > 0.0) {
                return Err(format!(
                    "the switch resistance at {v} V at {} is {ohm}, not a positive number",
                    self.corner.name
                ));
            }
            if worst.is_none_or(|(_, w)| *ohm > w) {
                worst = Some((v, *ohm));
            }
        }
        worst.ok_or_else(|| format!("no voltage to judge the switch at {}", self.corner.name))
    }
}

/// Node voltages at which `suitra size` measures the one-finger switch
pub fn measure_volts(design: &Design) -> Vec<f64> {
    let (vcm, half) = (design.stage.vcm_v, design.stage.full_scale_v / 2.0);
    vec![vcm - half, vcm, vcm + half]
}

fn volts(design: &Design, place: Where) -> Vec<f64> {
    let (vcm, half) = (design.stage.vcm_v, design.stage.full_scale_v / 2.0);
    match place {
        Where::Vcm => vec![vcm],
        Where::Span => vec![vcm - half, vcm, vcm + half],
        Where::References => vec![vcm - half, vcm + half],
    }
}

/// One switch at one corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SwitchCorner {
    pub corner: String,
    /// Node voltage of the largest resistance
    pub node_v: f64,
    pub ohm: f64,
    pub tau_ns: f64,
    /// Longest time constant that the rule allows, for the time rules
    pub limit_ns: Option<f64>,
}

/// One sized switch of each side
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Switch {
    pub name: String,
    pub rule: Rule,
    pub nfet: Mos,
    pub pfet: Mos,
    pub corners: Vec<SwitchCorner>,
}

/// Every transistor of the stage's bias and logic by its role
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Devices {
    pub bias: Mos,
    pub pd_switch: Mos,
    pub pd_pullup: Mos,
    pub nbias_source: Mos,
    pub nbias_diode: Mos,
    pub park: Mos,
    pub sink: Mos,
    pub logic_n: Mos,
    pub logic_p: Mos,
}

/// Driver of one switch control: its true net drives the nfet gates and its complement the pfet gates
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Driver {
    pub net: String,
    pub load_fingers: u32,
    pub n: Mos,
    pub p: Mos,
}

/// Predicted figures at one corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Prediction {
    pub corner: String,
    pub opamp_ua: f64,
    pub comparator_ua: f64,
    pub bias_ua: f64,
    pub dynamic_ua: f64,
    pub supply_ua: f64,
    pub loop_tau_ns: f64,
    pub step_ns: f64,
    pub switch_ns: f64,
    pub settle_ns: f64,
}

/// Limits of the specification's rows that the stage's sizing predicts
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct RowLimits {
    /// settling_error: the error allowed at the settling instant
    pub settling_error_mv: f64,
    /// supply_current: the average supply current
    pub supply_current_ma: f64,
}

impl RowLimits {
    /// Limits of the two rows from the specification's limits file
    pub fn from_limits(path: &Path) -> Result<RowLimits, String> {
        Ok(RowLimits {
            settling_error_mv: crate::corners::spec_bound(path, "settling_error", "max")?,
            supply_current_ma: crate::corners::spec_bound(path, "supply_current", "max")?,
        })
    }
}

/// The sized stage
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sizing {
    pub source: String,
    pub limits: RowLimits,
    /// Time from PHI2 rising to the settling instant
    pub window_ns: f64,
    pub switches: Vec<Switch>,
    pub drivers: Vec<Driver>,
    pub devices: Devices,
    pub predictions: Vec<Prediction>,
    /// Predictions that miss a row of the specification
    pub misses: Vec<String>,
}

impl Sizing {
    pub fn load(path: &Path) -> Result<Sizing, String> {
        crate::read_json(path)
    }

    pub fn to_json(&self) -> String {
        crate::json_text(self)
    }

    pub fn switch(&self, name: &str) -> Result<&Switch, String> {
        self.switches
            .iter()
            .find(|s| s.name == name)
            .ok_or_else(|| format!("the stage sizing has no switch {name}"))
    }

    pub fn driver(&self, net: &str) -> Result<&Driver, String> {
        self.drivers
            .iter()
            .find(|d| d.net == net)
            .ok_or_else(|| format!("the stage sizing has no driver of {net}"))
    }

    pub fn prediction(&self, corner: &str) -> Result<&Prediction, String> {
        self.predictions
            .iter()
            .find(|p| p.corner == corner)
            .ok_or_else(|| format!("the stage sizing has no prediction at {corner}"))
    }

    /// Human-readable report of the switches, drivers and predictions
    pub fn report(&self) -> String {
        let mut out = format!(
            "mx2_stage sizing from {}\n\nSwitches (fingers of each device of the gate)\n",
            self.source
        );
        out += &format!(
            "  {:<12} {:>7}  {:<22} {:<8} {:>6} {:>9} {:>8} {:>9}\n",
            "switch", "fingers", "rule", "corner", "at (V)", "R (ohm)", "tau (ns)", "limit (ns)"
        );
        for s in &self.switches {
            for (k, c) in s.corners.iter().enumerate() {
                let (name, fingers, rule) = if k == 0 {
                    (s.name.as_str(), s.nfet.m.to_string(), s.rule.text())
                } else {
                    ("", String::new(), "")
                };
                let limit = c.limit_ns.map(|l| format!("{l:.3}")).unwrap_or_else(|| "-".into());
                out += &format!(
                    "  {:<12} {:>7}  {:<22} {:<8} {:>6.2} {:>9.1} {:>8.3} {:>9}\n",
                    name, fingers, rule, c.corner, c.node_v, c.ohm, c.tau_ns, limit
                );
            }
        }
        out += "\nDrivers (nfet and pfet fingers of 10/0.5)\n";
        for d in &self.drivers {
            out += &format!(
                "  {:<6} load {:>3} fingers  nfet {:>2}  pfet {:>2}\n",
                d.net, d.load_fingers, d.n.m, d.p.m
            );
        }
        out += &format!(
            "\nPredicted at each corner (settling to the specification's {} mV from PHI2 rising)\n",
            self.limits.settling_error_mv
        );
        out += &format!("  {:<28}", "");
        for p in &self.predictions {
            out += &format!("{:>12}", p.corner);
        }
        out.push('\n');
        let rows: [(&str, fn(&Prediction) -> f64); 9] = [
            ("op-amp current (uA)", |p| p.opamp_ua),
            ("comparator current (uA)", |p| p.comparator_ua),
            ("stage bias current (uA)", |p| p.bias_ua),
            ("switch gates (uA)", |p| p.dynamic_ua),
            ("supply current (uA)", |p| p.supply_ua),
            ("loop tau (ns)", |p| p.loop_tau_ns),
            ("step model (ns)", |p| p.step_ns),
            ("switch time constants (ns)", |p| p.switch_ns),
            ("settling time (ns)", |p| p.settle_ns),
        ];
        for (label, value) in rows {
            out += &format!("  {label:<28}");
            for p in &self.predictions {
                out += &format!("{:>12.3}", value(p));
            }
            out.push('\n');
        }

        // Name every prediction that misses its row
        if self.misses.is_empty() {
            out += "\nEvery row of the specification that the stage's sizing predicts is met in the prediction.\n";
        } else {
            out.push('\n');
            for miss in &self.misses {
                out += &format!("MISS {miss}\n");
            }
        }
        out
    }
}

/// Predictions that miss the supply_current or settling_error row of the specification
///
/// The settling row is met when the predicted time to the specification's error lies within the
/// window from PHI2 rising to the settling instant. A figure that is not a number is a miss.
pub fn judge(limits: &RowLimits, window_ns: f64, predictions: &[Prediction]) -> Vec<String> {
    let mut misses = Vec::new();
    for p in predictions {
        let supply_ma = p.supply_ua / 1000.0;
        if !(supply_ma <= limits.supply_current_ma) {
            misses.push(format!(
                "{}: supply_current is predicted at {supply_ma:.3} mA, above the specification's {} mA",
                p.corner, limits.supply_current_ma
            ));
        }
        if !(p.settle_ns <= window_ns) {
            misses.push(format!(
                "{}: settling_error is predicted above the specification's {} mV, because settling takes {:.1} ns of the {window_ns} ns window",
                p.corner, limits.settling_error_mv, p.settle_ns
            ));
        }
    }
    misses
}

/// Capacitance in farads of a plate at one corner
fn plate_farad(design: &Design, corner: &Corner, plate: Plate) -> Result<f64, String> {
    let caps = &design.capacitors;
    let unit = kit_facts::mim_unit_ff(&corner.cap, caps.unit_width_um, caps.unit_length_um)? * 1e-15;
    Ok(match plate {
        Plate::Summing => {
            (caps.c1_units + caps.c2_units + caps.c3_units) as f64 * unit + design.opamp.summing_parasitic_ff * 1e-15
        }
        Plate::C1 => caps.c1_units as f64 * unit,
        Plate::C2 => caps.c2_units as f64 * unit,
        Plate::C3 => caps.c3_units as f64 * unit,
    })
}

/// Size the unity-gain switch with the op-amp, which predicts the sample phase's margin
///
/// The op-amp's devices do not depend on the switch, so each count only re-runs its predictions.
pub fn size_unity(
    design: &Design,
    tables: &mut [CornerTables],
    measured: &[OneFinger],
    source: &str,
) -> Result<(u32, opamp::Sizing), String> {
    let vcm = design.stage.vcm_v;
    let mut one = Vec::new();
    for t in tables.iter() {
        let m = measured
            .iter()
            .find(|m| m.corner.name == t.corner.name)
            .ok_or_else(|| format!("no switch resistance measured at {}", t.corner.name))?;
        one.push(m.worst(&[vcm])?.1);
    }
    let s = &design.switches;
    let margin = design.opamp.unity_margin_deg;
    let mut accept = |fingers: u32| -> Result<bool, String> {
        for (t, r) in tables.iter_mut().zip(&one) {
            t.unity_switch_ohm = r / fingers as f64;
        }
        let sizing = opamp::size(design, tables, source)?;
        let margins: Vec<(String, f64)> = sizing
            .predictions
            .iter()
            .map(|p| (p.corner.clone(), p.unity_pm_deg))
            .collect();
        let ohms: Vec<(String, f64)> = sizing
            .predictions
            .iter()
            .map(|p| (p.corner.clone(), p.unity_switch_ohm))
            .collect();
        switches::unity_accepts(&margins, margin, &ohms, s.unity_max_ohm)
    };
    let fingers = switches::fewest_fingers(s.max_fingers, "unity-gain switch", &mut accept)?;

    // Leave the tables and the sizing at the chosen count
    for (t, r) in tables.iter_mut().zip(&one) {
        t.unity_switch_ohm = r / fingers as f64;
    }
    Ok((fingers, opamp::size(design, tables, source)?))
}

/// Size every switch, the drivers and the bias, and predict the stage at every corner
pub fn size(
    design: &Design,
    corners: &[Corner],
    measured: &[OneFinger],
    unity_fingers: u32,
    op: &opamp::Sizing,
    cmp: &comparator::Sizing,
    tables: &[CornerTables],
    limits: &RowLimits,
    source: &str,
) -> Result<Sizing, String> {
    let s = &design.switches;
    let window = design.comparator.strobe_ns * 1e-9;
    let error = design.opamp.settle_error_mv * 1e-3;
    let window_tau = window / (design.stage.full_scale_v / error).ln();
    let one_of = |corner: &Corner| {
        measured
            .iter()
            .find(|m| m.corner.name == corner.name)
            .ok_or_else(|| format!("no switch resistance measured at {}", corner.name))
    };

    // Size each switch at its own worst corner
    let mut switches = Vec::new();
    for (name, rule, plate, place) in KINDS {
        let where_v = volts(design, place);
        let mut points = Vec::new();
        let mut worst_v = Vec::new();
        for corner in corners {
            let p = op_prediction(op, &corner.name)?;
            let (v, ohm) = one_of(corner)?.worst(&where_v)?;
            let limit = match rule {
                Rule::Margin => f64::INFINITY,
                Rule::Loop => s.tau_fraction / (2.0 * PI * p.loop_crossover_hz),
                Rule::Window => window_tau,
            };
            points.push(TimePoint {
                corner: corner.name.clone(),
                one_finger_ohm: ohm,
                farad: plate_farad(design, corner, plate)?,
                limit_s: limit,
            });
            worst_v.push(v);
        }
        let fingers = match rule {
            Rule::Margin => unity_fingers,
            _ => switches::fingers_for_time(&points, s.max_fingers, name)?,
        };
        let (nfet, pfet) = switches::gate(design, fingers);
        let corners_out = points
            .iter()
            .zip(&worst_v)
            .map(|(p, &v)| {
                let ohm = p.one_finger_ohm / fingers as f64;
                SwitchCorner {
                    corner: p.corner.clone(),
                    node_v: v,
                    ohm,
                    tau_ns: ohm * p.farad * 1e9,
                    limit_ns: (rule != Rule::Margin).then_some(p.limit_s * 1e9),
                }
            })
            .collect();
        switches.push(Switch {
            name: name.to_string(),
            rule,
            nfet,
            pfet,
            corners: corners_out,
        });
    }
    let fingers = |name: &str| -> u32 { switches.iter().find(|s| s.name == name).map(|s| s.nfet.m).unwrap_or(0) };

    // Size each control's driver to the switch gates that it drives on both sides
    let controls = [
        ("U", 2 * fingers("unity")),
        ("S", 4 * fingers("input")),
        ("C", 4 * fingers("cal")),
        ("Z", 2 * fingers("c3_sample")),
        ("F", 2 * (fingers("feedback_c2") + fingers("feedback_c3"))),
        ("GP", 2 * fingers("reference")),
        ("GN", 2 * fingers("reference")),
    ];
    let o = &design.opamp;
    let driver = |net: &str, load: u32| {
        let n = load.div_ceil(DRIVE_FANOUT).max(1);
        Driver {
            net: net.to_string(),
            load_fingers: load,
            n: Mos::new(Device::Nfet, s.finger_um, s.length_um, n),
            p: Mos::new(Device::Pfet, s.finger_um, s.length_um, 2 * n),
        }
    };
    let drivers: Vec<Driver> = controls.iter().map(|(net, load)| driver(net, *load)).collect();

    // Mirror IBIAS into the sinks of the op-amp's and the comparator's bias pins
    let bias_unit = |device| Mos::new(device, o.finger_um, o.bias_length_um, o.bias_units);
    let devices = Devices {
        bias: bias_unit(Device::Pfet),
        pd_switch: Mos::new(Device::Pfet, o.finger_um, 0.5, 1),
        pd_pullup: Mos::new(Device::Pfet, 2.0, 0.5, 1),
        nbias_source: bias_unit(Device::Pfet),
        nbias_diode: bias_unit(Device::Nfet),
        park: Mos::new(Device::Nfet, 2.0, 0.5, 1),
        sink: bias_unit(Device::Nfet),
        logic_n: Mos::new(Device::Nfet, s.finger_um, s.length_um, 1),
        logic_p: Mos::new(Device::Pfet, s.finger_um, s.length_um, 2),
    };

    // Predict the supply and the settling time at every corner
    let mut predictions = Vec::new();
    for corner in corners {
        let p = op_prediction(op, &corner.name)?;
        let c = cmp
            .predictions
            .iter()
            .find(|c| c.corner == corner.name)
            .ok_or_else(|| format!("the comparator sizing has no prediction at {}", corner.name))?;
        let t = tables
            .iter()
            .find(|t| t.corner.name == corner.name)
            .ok_or_else(|| format!("no gm/ID tables at {}", corner.name))?;

        // Scale the cells' bias by the stage mirrors' errors: the PMOS source into the NMOS diode sees
        // VDD less that diode's VGS, and each sink sees VDD less the VSG of its cell's diode
        let unit_density = o.ibias_ua * 1e-6 / o.bias_units as f64 / o.finger_um;
        let vsg = diode_vgs(&t.pfet, o.bias_length_um, unit_density)?;
        let vgs = diode_vgs(&t.nfet, o.bias_length_um, unit_density)?;
        let sink = mirror_ratio(&t.pfet, o.bias_length_um, unit_density, corner.vdd - vgs)?
            * mirror_ratio(&t.nfet, o.bias_length_um, unit_density, corner.vdd - vsg)?;

        // Scale the op-amp's second stage by its sources' mirror error at VDD - VCM
        let source = mirror_ratio(&t.pfet, o.bias_length_um, unit_density, corner.vdd - design.stage.vcm_v)?;
        let opamp_ua = sink * (p.current_ua + 2.0 * p.second_ua * (source - 1.0));
        let comparator_ua = sink * c.current_ua;
        let bias = o.ibias_ua + o.ibias_ua * mirror_ratio(&t.pfet, o.bias_length_um, unit_density, corner.vdd - vgs)?;

        // Charge every toggling switch gate and driver once a period; CAL holds the C net still
        let point = t
            .nfet
            .at_vgs(s.length_um, 0.3, 0.0, corner.vdd.min(t.nfet.grid.vgs_max()))?;
        let gate_um: f64 = drivers
            .iter()
            .filter(|d| d.net != "C")
            .map(|d| 2.0 * d.load_fingers as f64 * s.finger_um + 3.0 * d.n.width_um())
            .sum();
        let dynamic = point.cgg_w * gate_um * corner.vdd * design.stage.clock_mhz * 1e6;

        let input_ff = cmp.input_ff(&corner.name)?;
        let lp = Loop {
            beta: opamp::feedback_factor(design, corner, input_ff)?,
            gbw_hz: p.gbw_hz,
            p2_hz: p.p2_hz,
            v_pair: p.tail_ua / p.gm_pair_us,
        };
        let step_time = step::settle_time(&lp, opamp::step_size(design), limits.settling_error_mv * 1e-3)?;
        let tau_of = |name: &str| -> Result<f64, String> {
            switches
                .iter()
                .find(|s| s.name == name)
                .and_then(|s| s.corners.iter().find(|c| c.corner == corner.name))
                .map(|c| c.tau_ns)
                .ok_or_else(|| format!("no {name} switch at {}", corner.name))
        };
        let switch_ns = tau_of("reference")? + tau_of("feedback_c2")?;
        predictions.push(Prediction {
            corner: corner.name.clone(),
            opamp_ua,
            comparator_ua,
            bias_ua: bias,
            dynamic_ua: dynamic * 1e6,
            supply_ua: opamp_ua + comparator_ua + bias + dynamic * 1e6,
            loop_tau_ns: 1e9 / (2.0 * PI * p.loop_crossover_hz),
            step_ns: step_time * 1e9,
            switch_ns,
            settle_ns: step_time * 1e9 + switch_ns,
        });
    }

    let window_ns = design.opamp.settle_ns;
    let misses = judge(limits, window_ns, &predictions);
    Ok(Sizing {
        source: source.to_string(),
        limits: *limits,
        window_ns,
        switches,
        drivers,
        devices,
        predictions,
        misses,
    })
}

/// Gate voltage of a diode-connected device at a current density in A/um
pub fn diode_vgs(table: &Table, length_um: f64, density: f64) -> Result<f64, String> {
    let mut vgs = 1.0;
    for _ in 0..6 {
        vgs = table.at_id_w(length_um, vgs, 0.0, density)?.vgs;
    }
    Ok(vgs)
}

/// Current of a mirror's output device over its diode's, the output at `vds_out`
///
/// An output beyond the tables' last VDS is read there, so the ratio then reads low.
pub fn mirror_ratio(table: &Table, length_um: f64, density: f64, vds_out: f64) -> Result<f64, String> {
    let vgs = diode_vgs(table, length_um, density)?;
    let out = table
        .at_vgs(length_um, opamp::clamp_vds(table, vds_out), 0.0, vgs)?
        .id_w;
    let ratio = out / density;
    if ratio.is_finite() && ratio > 0.0 {
        Ok(ratio)
    } else {
        Err(format!(
            "mirror at {vds_out} V: the ratio is {ratio}, not a positive number"
        ))
    }
}

fn op_prediction<'a>(op: &'a opamp::Sizing, corner: &str) -> Result<&'a opamp::Prediction, String> {
    op.predictions
        .iter()
        .find(|p| p.corner == corner)
        .ok_or_else(|| format!("the op-amp sizing has no prediction at {corner}"))
}
