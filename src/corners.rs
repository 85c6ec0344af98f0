//! Corners and the kit's model files

use std::path::{Path, PathBuf};

/// One simulation corner
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// Resistor corner: "nom", "high" or "low"
    pub res: String,
    /// Capacitor corner: "nom", "high" or "low"
    pub cap: String,
}

impl Corner {
    pub fn nominal(name: &str, process: &str, vdd: f64, temp: f64) -> Corner {
        Corner {
            name: name.into(),
            process: process.into(),
            vdd,
            temp,
            res: "nom".into(),
            cap: "nom".into(),
        }
    }
}

/// Read the corners of a limits file
pub fn from_limits(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let table: toml::Table = text
        .parse()
        .map_err(|e: toml::de::Error| format!("{}: {}", path.display(), e.message()))?;
    let list = table
        .get("corner")
        .and_then(|c| c.as_array())
        .ok_or_else(|| format!("{}: no [[corner]] entries", path.display()))?;
    let mut corners = Vec::new();
    for entry in list {
        let text_of = |key: &str| entry.get(key).and_then(|v| v.as_str()).map(str::to_string);
        let number_of = |key: &str| {
            entry
                .get(key)
                .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
        };
        let name = text_of("name").ok_or_else(|| format!("{}: a corner has no name", path.display()))?;
        let missing = |key: &str| format!("{}: corner {name} has no {key}", path.display());
        corners.push(Corner {
            process: text_of("process").ok_or_else(|| missing("process"))?,
            vdd: number_of("vdd").ok_or_else(|| missing("vdd"))?,
            temp: number_of("temp").ok_or_else(|| missing("temp"))?,
            res: text_of("res").unwrap_or_else(|| "nom".into()),
            cap: text_of("cap").unwrap_or_else(|| "nom".into()),
            name,
        });
    }
    Ok(corners)
}

/// Start-up file of every ngspice run: one thread, and the kit's own compatibility mode as signoff sets it
pub const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n";

/// Write the start-up file into a run's folder
pub fn write_spiceinit(dir: &Path) -> Result<(), String> {
    std::fs::write(dir.join(".spiceinit"), SPICEINIT)
        .map_err(|e| format!("cannot write {}: {e}", dir.join(".spiceinit").display()))
}

/// Folder of the kit's combined ngspice models
pub fn model_dir() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT")
        .map_err(|_| "PDK_ROOT is not set, so the kit's models cannot be found".to_string())?;
    let dir = PathBuf::from(root).join("sky130A/libs.tech/combined");
    if !dir.join("continuous/models_fet.spice").is_file() {
        return Err(format!(
            "PDK_ROOT holds no sky130A combined models ({} is missing)",
            dir.join("continuous/models_fet.spice").display()
        ));
    }
    Ok(dir)
}

fn rescap_name(corner: &str) -> &str {
    if corner == "nom" {
        "typical"
    } else {
        corner
    }
}

/// Model lines of a corner, loaded as signoff loads them
pub fn model_header(corner: &Corner) -> Result<String, String> {
    sample_header(corner, None)
}

/// Model lines of a corner with the kit's mismatch switched on and drawn from `seed`, or off without one
pub fn sample_header(corner: &Corner, seed: Option<u32>) -> Result<String, String> {
    let dir = model_dir()?;
    let fet = dir.join(format!("continuous/parameters_fet_{}.spice", corner.process));
    if !fet.is_file() {
        return Err(format!(
            "corner {}: the kit has no process {} ({} is missing)",
            corner.name,
            corner.process,
            fet.display()
        ));
    }
    for (kind, value) in [("res", &corner.res), ("cap", &corner.cap)] {
        if !["nom", "high", "low"].contains(&value.as_str()) {
            return Err(format!(
                "corner {}: {kind} = {value} is not nom, high or low",
                corner.name
            ));
        }
    }
    let d = dir.display();
    let (res, cap) = (rescap_name(&corner.res), rescap_name(&corner.cap));
    let mut lines = vec![
        format!(".param MC_MM_SWITCH={}", u8::from(seed.is_some())),
        ".param MC_PR_SWITCH=0".into(),
        ".param corner_factor=1".into(),
        ".param process_mc_factor=1".into(),
        ".param mismatch_factor=1".into(),
    ];
    for file in [
        format!("continuous/parameters_fet_{}.spice", corner.process),
        format!("continuous/parameters_res_{}.spice", corner.res),
        format!("continuous/parameters_cap_{}.spice", corner.cap),
        "continuous/models_global.spice".into(),
        "continuous/models_fet.spice".into(),
        "continuous/models_bjt.spice".into(),
        "continuous/models_diodes.spice".into(),
        "continuous/models_resistors.spice".into(),
        "continuous/models_capacitors.spice".into(),
        format!("corners/{}.spice", corner.process),
        format!("corners/{}/specialized_cells.spice", corner.process),
        format!("rescap/res_{res}__cap_{cap}.spice"),
        format!("rescap/res_{res}__cap_{cap}__lin.spice"),
    ] {
        lines.push(format!(".include {d}/{file}"));
    }
    lines.push(format!(".temp {}", corner.temp));
    if let Some(seed) = seed {
        if seed == 0 {
            return Err("a mismatch sample needs a seed of 1 or more".into());
        }
        lines.push(format!(".option seed={seed}"));
    }
    Ok(lines.join("\n") + "\n")
}

/// One bound ("min" or "max") of a [[spec]] row of a limits file
pub fn spec_bound(path: &Path, row: &str, bound: &str) -> Result<f64, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let table: toml::Table = text
        .parse()
        .map_err(|e: toml::de::Error| format!("{}: {}", path.display(), e.message()))?;
    let rows = table
        .get("spec")
        .and_then(|s| s.as_array())
        .ok_or_else(|| format!("{}: no [[spec]] rows", path.display()))?;
    let entry = rows
        .iter()
        .find(|r| r.get("name").and_then(|n| n.as_str()) == Some(row))
        .ok_or_else(|| format!("{}: no [[spec]] row {row}", path.display()))?;
    entry
        .get(bound)
        .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
        .ok_or_else(|| format!("{}: row {row} has no numeric {bound}", path.display()))
}
