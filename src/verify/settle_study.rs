//! Settling against a real second stage

use crate::bench::{self, Job};
use crate::corners;
use std::collections::BTreeMap;
use std::path::Path;

/// Figures that the settle bench and the study deck both print
pub const FIGURES: [&str; 9] = [
    "low_error_mv",
    "high_error_mv",
    "error_mv",
    "low_window_mv",
    "high_window_mv",
    "window_mv",
    "low_drift_mv",
    "high_drift_mv",
    "drift_mv",
];

/// Run the settle bench and the study deck at every corner and print them side by side
pub fn run(config: &Path, limits: &Path, deck: &Path, views: &Path, out: &Path, jobs: usize) -> Result<(), String> {
    let cells = bench::views(views)?;
    let settle = bench::deck_of(config, "settle")?;
    let corners = corners::from_limits(limits)?;
    let expected: Vec<String> = FIGURES.iter().map(|s| s.to_string()).collect();

    // Queue the bench and the study at every corner
    let mut queue = Vec::new();
    let mut loads = Vec::new();
    for corner in &corners {
        for (load, folder, path) in [
            ("settle bench", "bench", &settle),
            ("real stage", "study", &deck.to_path_buf()),
        ] {
            queue.push(Job {
                deck: path.clone(),
                corner: corner.clone(),
                seed: None,
                dir: out.join(format!("settle_{folder}_{}", corner.name)),
            });
            loads.push(load);
        }
    }
    println!(
        "settle study: {} runs of {} and {} on {jobs} workers",
        queue.len(),
        settle.display(),
        deck.display()
    );
    let results = bench::run_all(&queue, &cells, &expected, jobs);

    // Print every run that gave figures, and fail on the rest
    let mut text = String::from("corner    load         error_mv  window_mv   drift_mv  (low / high)\n");
    let mut failures = Vec::new();
    for ((job, load), result) in queue.iter().zip(loads).zip(results) {
        match result {
            Ok(figures) => text += &row(&job.corner.name, load, &figures, &job.dir)?,
            Err(error) => failures.push(error),
        }
    }
    let path = out.join("settle_real_stage.txt");
    crate::write_text(&path, &text)?;
    print!("{text}");
    println!("wrote {}", path.display());
    if failures.is_empty() {
        Ok(())
    } else {
        Err(failures.join("\n"))
    }
}

/// One line of the table
fn row(corner: &str, load: &str, figures: &BTreeMap<String, Vec<f64>>, dir: &Path) -> Result<String, String> {
    let run = dir.display().to_string();
    let one = |name: &str| bench::one(figures, name, &run);
    Ok(format!(
        "{corner:<9} {load:<12} {:>9.4} {:>10.4} {:>10.4}  ({:.4} / {:.4}, {:.4} / {:.4}, {:.4} / {:.4})\n",
        one("error_mv")?,
        one("window_mv")?,
        one("drift_mv")?,
        one("low_error_mv")?,
        one("high_error_mv")?,
        one("low_window_mv")?,
        one("high_window_mv")?,
        one("low_drift_mv")?,
        one("high_drift_mv")?,
    ))
}
