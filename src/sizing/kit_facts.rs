//! Kit facts read from the model files

use crate::corners::model_dir;

/// Value of `{A+corner_factor*B}` at corner_factor = 1, from a parameter line
fn corner_value(text: &str, name: &str, file: &str) -> Result<f64, String> {
    let line = text
        .lines()
        .find(|l| l.split_whitespace().nth(1) == Some(name) && l.trim_start().starts_with(".param"))
        .ok_or_else(|| format!("{file}: no .param {name}"))?;
    let open = line
        .find('{')
        .ok_or_else(|| format!("{file}: {name} has no braced value"))?;
    let close = line[open..]
        .find('}')
        .ok_or_else(|| format!("{file}: {name} has an unclosed value"))?
        + open;
    let body = &line[open + 1..close];
    let (base, step) = body
        .split_once("+corner_factor*")
        .ok_or_else(|| format!("{file}: {name} is not of the form base+corner_factor*step: {body}"))?;
    let parse = |s: &str| {
        s.trim()
            .parse::<f64>()
            .map_err(|_| format!("{file}: {name} holds {s}, not a number"))
    };
    Ok(parse(base)? + parse(step)?)
}

/// MIM capacitance of one sky130_fd_pr__cap_mim_m3_1 in fF, at cap corner "nom", "high" or "low"
pub fn mim_unit_ff(cap_corner: &str, width_um: f64, length_um: f64) -> Result<f64, String> {
    let file = model_dir()?.join(format!("continuous/parameters_cap_{cap_corner}.spice"));
    let name = file.display().to_string();
    let text = std::fs::read_to_string(&file)
        .map_err(|_| format!("the kit has no cap corner {cap_corner} ({name} is missing)"))?;

    // Apply the model's expression: area capacitance over the drawn size plus the edge term
    let area_f_per_um2 = corner_value(&text, "sw_cap_mim_ca", &name)?;
    let edge_um = corner_value(&text, "sw_cap_mim_dw", &name)? * 1e6;
    Ok(area_f_per_um2 * (width_um + edge_um) * (length_um + edge_um) * 1e15)
}

/// Threshold mismatch constant of one device in mV um, and the kit's own note on it
#[derive(Debug, Clone, PartialEq)]
pub struct Mismatch {
    pub device_mv_um: f64,
    pub note: String,
}

impl Mismatch {
    /// Constant of a pair, whose difference has sqrt(2) times one device's sigma
    pub fn pair_mv_um(&self) -> f64 {
        self.device_mv_um * std::f64::consts::SQRT_2
    }
}

pub fn vth_mismatch(device: &str) -> Result<Mismatch, String> {
    let file = model_dir()?.join("continuous/models_global.spice");
    let name = file.display().to_string();
    let text = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {name}: {e}"))?;
    let key = format!("sw_mm_vth0_sky130_fd_pr__{device}");
    let line = text
        .lines()
        .find(|l| l.trim_start_matches('+').split_whitespace().next() == Some(key.as_str()))
        .ok_or_else(|| format!("{name}: no mismatch constant {key}"))?;
    let (assignment, note) = line.split_once(';').unwrap_or((line, ""));
    let value = assignment
        .split_once('=')
        .map(|(_, v)| v.trim())
        .ok_or_else(|| format!("{name}: {key} has no value"))?
        .parse::<f64>()
        .map_err(|_| format!("{name}: {key} is not a number"))?;

    // Convert V um to mV um
    Ok(Mismatch {
        device_mv_um: value * 1e3,
        note: note.trim().to_string(),
    })
}

/// Print the kit facts that the sizing reads from the model files
pub fn print(design: &crate::design::Design) -> Result<(), String> {
    let (w, l) = (design.capacitors.unit_width_um, design.capacitors.unit_length_um);
    for cap in ["nom", "high", "low"] {
        println!("mim_unit_ff_{cap} = {:.3}", mim_unit_ff(cap, w, l)?);
    }
    for device in ["nfet_g5v0d10v5", "pfet_g5v0d10v5"] {
        let m = vth_mismatch(device)?;
        println!("{device}_avt_mv_um = {:.2}", m.device_mv_um);
        println!("{device}_pair_avt_mv_um = {:.2}", m.pair_mv_um());
    }
    Ok(())
}
