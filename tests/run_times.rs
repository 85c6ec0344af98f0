//! Run-time table tests

use std::path::{Path, PathBuf};
use std::process::Command;

const SCRIPT: &str = "doc/run_times.py";

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("run_times").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Write a run's deck and log with the given modification times in seconds
fn run(folder: &Path, bench: &str, name: &str, deck_at: i64, log_at: i64) {
    let dir = folder.join("spec").join(bench).join(name);
    std::fs::create_dir_all(&dir).unwrap();
    for (file, at) in [("run.sp", deck_at), ("run.log", log_at)] {
        let path = dir.join(file);
        std::fs::write(&path, "*\n").unwrap();
        let status = Command::new("touch")
            .arg("-d")
            .arg(format!("@{at}"))
            .arg(&path)
            .status()
            .unwrap();
        assert!(status.success());
    }
}

fn table(folders: &[&Path]) -> (bool, String, String) {
    let output = Command::new("python3").arg(SCRIPT).args(folders).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let error = String::from_utf8_lossy(&output.stderr).to_string();
    println!("{text}{error}");
    (output.status.success(), text, error)
}

#[test]
fn runs_are_timed_from_deck_to_log_and_summed() {
    let one = scratch("one");
    run(&one, "settle", "tt", 1_000, 1_070);
    run(&one, "settle", "ss_hot", 2_000, 2_065);
    run(&one, "residue", "tt_sample_1", 3_000, 3_040);
    run(&one, "residue", "tt_sample_2", 3_000, 3_011);
    let two = scratch("two");
    run(&two, "settle", "tt", 5_000, 5_300);
    let (ok, text, _) = table(&[&one, &two]);
    assert!(ok);
    for line in [
        "settle,ss_hot,65,",
        "settle,tt,70,300",
        "settle,total,135,300",
        "residue,2 samples,51,0",
        "residue,total,51,0",
    ] {
        assert!(text.lines().any(|l| l == line), "no line {line}");
    }
}

#[test]
fn a_run_without_its_log_or_a_folder_without_runs_fails() {
    let broken = scratch("broken");
    run(&broken, "settle", "tt", 1_000, 1_070);
    std::fs::remove_file(broken.join("spec/settle/tt/run.log")).unwrap();
    let (ok, _, error) = table(&[&broken]);
    assert!(!ok);
    assert!(error.contains("lacks its deck or its log"), "{error}");

    let empty = scratch("empty");
    std::fs::create_dir_all(empty.join("spec")).unwrap();
    let (ok, _, error) = table(&[&empty]);
    assert!(!ok);
    assert!(error.contains("holds no run"), "{error}");

    let missing = scratch("missing");
    let (ok, _, error) = table(&[&missing.join("nothing")]);
    assert!(!ok);
    assert!(error.contains("no folder of a sign-off run"), "{error}");

    let (ok, _, error) = table(&[]);
    assert!(!ok);
    assert!(error.contains("usage"), "{error}");
}
