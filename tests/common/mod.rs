//! Helpers shared by the test binaries

// Each test binary compiles this module and uses a part of it
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use suitra::corners::{self, Corner};
use suitra::sizing::tables::{self, Device, Grid, Job, Table};

/// Corners of the locked limits file
pub fn locked_corners() -> Vec<Corner> {
    corners::from_limits(Path::new("signoff/mx2_stage.limits.toml")).unwrap()
}

/// Typical corner of the locked limits file
pub fn typical() -> Corner {
    locked_corners().into_iter().find(|c| c.process == "tt").unwrap()
}

/// Scratch folder of one case of a test binary, created
pub fn scratch(binary: &str, name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(binary).join(name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Tables of both devices at the locked corners on the standard grid, swept once for every test binary
///
/// Cargo runs the test binaries one after another, so a folder that a binary before has filled is reused.
pub fn locked_tables() -> PathBuf {
    static SWEEP: Mutex<()> = Mutex::new(());
    let _turn = SWEEP.lock().unwrap_or_else(|e| e.into_inner());
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("locked_tables");
    let corners = locked_corners();
    let missing = corners.iter().any(|c| {
        Device::ALL
            .iter()
            .any(|&d| !out.join(Table::file_name(d, &c.name)).is_file())
    });
    if missing {
        println!(
            "sweeping both devices at the three locked corners into {}",
            out.display()
        );
        let grid = Grid::standard();
        let mut jobs = Vec::new();
        for c in &corners {
            for device in Device::ALL {
                for &length_um in &grid.lengths_um {
                    jobs.push(Job {
                        device,
                        corner: c.clone(),
                        length_um,
                    });
                }
            }
        }
        let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        tables::build(jobs, &grid, &out, workers).unwrap();
    }
    out
}
