//! Stage design input

use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub stage: Stage,
    pub capacitors: Capacitors,
    pub cap_array: CapArray,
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
        Ok(())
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
