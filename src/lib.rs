//! suitra: MX2 pipeline stage compiler

pub mod bench;
pub mod corners;
pub mod design;
pub mod doc;
pub mod layout;
pub mod netlist;
pub mod sizing;
pub mod verify;

use std::path::Path;

/// Write a text file, creating its folder
pub fn write_text(path: &Path, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

/// Read a sizing file that `suitra size` wrote
pub fn read_json<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("cannot read {} ({e}); run `suitra size` first", path.display()))?;
    serde_json::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// JSON text of a sizing, ending in a newline
pub fn json_text<T: serde::Serialize>(value: &T) -> String {
    serde_json::to_string_pretty(value).expect("a sizing always serialises") + "\n"
}
