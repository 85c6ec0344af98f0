//! Stage design input

use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub stage: Stage,
    pub capacitors: Capacitors,
    pub cap_array: CapArray,
    pub opamp: Opamp,
    pub comparator: Comparator,
    pub switches: Switches,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub clock_mhz: f64,
    pub full_scale_v: f64,
    pub vcm_v: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitors {
    pub c1_units: u32,
    pub c2_units: u32,
    pub c3_units: u32,
    pub unit_width_um: f64,
    pub unit_length_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapArray {
    pub core_columns: u32,
    pub core_rows: u32,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Opamp {
    pub slow_corner: String,
    pub settle_ns: f64,
    pub decision_ns: f64,
    pub settle_error_mv: f64,
    pub amplify_margin_deg: f64,
    pub unity_margin_deg: f64,
    pub gain_margin_db: f64,
    pub summing_parasitic_ff: f64,
    pub wiring_ff: f64,
    pub stored_charge_ns: f64,
    pub ibias_ua: f64,
    pub compensation_units: u32,
    pub sense_units: u32,
    pub refresh_units: u32,
    pub nulling_factor: f64,
    pub finger_um: f64,
    pub pair_gm_id: f64,
    pub pair_length_um: f64,
    pub load_gm_id: f64,
    pub load_length_um: f64,
    pub second_gm_id: f64,
    pub second_length_um: f64,
    pub bias_length_um: f64,
    pub bias_units: u32,
    pub cmfb_units: u32,
    pub cmfb_gm_id: f64,
    pub nulling_length_um: f64,
}

impl Opamp {
    fn validate(&self) -> Result<(), String> {
        for (name, value) in [
            ("settle_ns", self.settle_ns),
            ("settle_error_mv", self.settle_error_mv),
            ("stored_charge_ns", self.stored_charge_ns),
            ("ibias_ua", self.ibias_ua),
            ("nulling_factor", self.nulling_factor),
            ("finger_um", self.finger_um),
            ("pair_gm_id", self.pair_gm_id),
            ("pair_length_um", self.pair_length_um),
            ("load_gm_id", self.load_gm_id),
            ("load_length_um", self.load_length_um),
            ("second_gm_id", self.second_gm_id),
            ("second_length_um", self.second_length_um),
            ("bias_length_um", self.bias_length_um),
            ("cmfb_gm_id", self.cmfb_gm_id),
            ("nulling_length_um", self.nulling_length_um),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("opamp.{name} must be positive, not {value}"));
            }
        }
        for (name, value) in [
            ("decision_ns", self.decision_ns),
            ("gain_margin_db", self.gain_margin_db),
            ("summing_parasitic_ff", self.summing_parasitic_ff),
            ("wiring_ff", self.wiring_ff),
        ] {
            if !(value.is_finite() && value >= 0.0) {
                return Err(format!("opamp.{name} must not be negative, not {value}"));
            }
        }
        if self.decision_ns >= self.settle_ns {
            return Err(format!(
                "opamp.decision_ns ({}) leaves no settling time before settle_ns ({})",
                self.decision_ns, self.settle_ns
            ));
        }
        for (name, value) in [
            ("amplify_margin_deg", self.amplify_margin_deg),
            ("unity_margin_deg", self.unity_margin_deg),
        ] {
            if !(value > 0.0 && value < 90.0) {
                return Err(format!("opamp.{name} must lie between 0 and 90 degrees, not {value}"));
            }
        }
        for (name, value) in [
            ("compensation_units", self.compensation_units),
            ("sense_units", self.sense_units),
            ("refresh_units", self.refresh_units),
            ("bias_units", self.bias_units),
        ] {
            if value == 0 {
                return Err(format!("opamp.{name} needs at least one unit"));
            }
        }
        if self.cmfb_units == 0 || !self.cmfb_units.is_multiple_of(2) {
            return Err(format!(
                "opamp.cmfb_units must be even and at least 2, because the CMFB pair splits it, not {}",
                self.cmfb_units
            ));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Comparator {
    pub sigma_budget_mv: f64,
    pub sigma_target_mv: f64,
    pub max_pair_area_um2: f64,
    pub strobe_ns: f64,
    pub phi2_rise_ns: f64,
    pub decision_limit_ns: f64,
    pub overdrive_mv: f64,
    pub pair_length_um: f64,
    pub load_length_um: f64,
    pub load_drop_v: f64,
    pub tail_units: u32,
    pub nbias_units: u32,
    pub latch_input_fingers: u32,
    pub latch_cross_fingers: u32,
    pub latch_limit_fingers: u32,
    pub latch_switch_fingers: u32,
}

impl Comparator {
    fn validate(&self) -> Result<(), String> {
        for (name, value) in [
            ("sigma_budget_mv", self.sigma_budget_mv),
            ("sigma_target_mv", self.sigma_target_mv),
            ("max_pair_area_um2", self.max_pair_area_um2),
            ("strobe_ns", self.strobe_ns),
            ("phi2_rise_ns", self.phi2_rise_ns),
            ("decision_limit_ns", self.decision_limit_ns),
            ("overdrive_mv", self.overdrive_mv),
            ("pair_length_um", self.pair_length_um),
            ("load_length_um", self.load_length_um),
            ("load_drop_v", self.load_drop_v),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("comparator.{name} must be positive, not {value}"));
            }
        }
        if self.sigma_target_mv > self.sigma_budget_mv {
            return Err(format!(
                "comparator.sigma_target_mv ({}) lies above the budget sigma_budget_mv ({})",
                self.sigma_target_mv, self.sigma_budget_mv
            ));
        }
        if self.strobe_ns + self.decision_limit_ns > self.phi2_rise_ns {
            return Err(format!(
                "comparator: a decision of {} ns after the strobe at {} ns ends after PHI2 rises at {} ns",
                self.decision_limit_ns, self.strobe_ns, self.phi2_rise_ns
            ));
        }
        for (name, value) in [
            ("tail_units", self.tail_units),
            ("nbias_units", self.nbias_units),
            ("latch_input_fingers", self.latch_input_fingers),
            ("latch_cross_fingers", self.latch_cross_fingers),
            ("latch_limit_fingers", self.latch_limit_fingers),
            ("latch_switch_fingers", self.latch_switch_fingers),
        ] {
            if value == 0 {
                return Err(format!("comparator.{name} needs at least one unit"));
            }
        }
        if !self.tail_units.is_multiple_of(2) {
            return Err(format!(
                "comparator.tail_units = {} must be even, so each side of the pair carries whole units",
                self.tail_units
            ));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Switches {
    pub finger_um: f64,
    pub length_um: f64,
    pub unity_max_ohm: f64,
    pub tau_fraction: f64,
    pub max_fingers: u32,
}

impl Switches {
    fn validate(&self) -> Result<(), String> {
        for (name, value) in [
            ("finger_um", self.finger_um),
            ("length_um", self.length_um),
            ("unity_max_ohm", self.unity_max_ohm),
            ("tau_fraction", self.tau_fraction),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("switches.{name} must be positive, not {value}"));
            }
        }
        if self.tau_fraction >= 1.0 {
            return Err(format!(
                "switches.tau_fraction = {} must lie below 1, or a switch would be as slow as the loop",
                self.tau_fraction
            ));
        }
        if self.max_fingers == 0 {
            return Err("switches.max_fingers needs at least one finger".into());
        }
        Ok(())
    }
}

impl Design {
    pub fn load(path: &Path) -> Result<Design, String> {
        let text =
            std::fs::read_to_string(path).map_err(|e| format!("cannot read design input {}: {e}", path.display()))?;
        Design::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Design, String> {
        let design: Design = toml::from_str(text).map_err(|e| e.message().to_string())?;
        design.validate()?;
        Ok(design)
    }

    fn validate(&self) -> Result<(), String> {
        let caps = &self.capacitors;
        for (name, value) in [
            ("unit_width_um", caps.unit_width_um),
            ("unit_length_um", caps.unit_length_um),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("capacitors.{name} must be a positive length, not {value}"));
            }
        }
        for (name, value) in [
            ("clock_mhz", self.stage.clock_mhz),
            ("full_scale_v", self.stage.full_scale_v),
            ("vcm_v", self.stage.vcm_v),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("stage.{name} must be positive, not {value}"));
            }
        }
        if caps.c1_units == 0 || caps.c2_units == 0 || caps.c3_units == 0 {
            return Err("capacitors: C1, C2 and C3 need at least one unit each".into());
        }
        self.opamp.validate()?;
        self.comparator.validate()?;
        self.switches.validate()
    }

    /// Drawn unit size in nanometres
    pub fn unit_nm(&self) -> (i64, i64) {
        (
            um_to_nm(self.capacitors.unit_width_um),
            um_to_nm(self.capacitors.unit_length_um),
        )
    }
}

pub fn um_to_nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}
