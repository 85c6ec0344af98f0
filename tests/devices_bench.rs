//! Drain current bench tests on behavioural devices

mod common;

use std::path::{Path, PathBuf};
use suitra::bench;

const STAND_IN: &str = "tests/cases/behavioural_devices.sp";

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("devices_bench")
        .join(name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Run the bench with the given parameter line in place of the stand-in's own
fn run(case: &str, params: &str, edit: impl Fn(String) -> String) -> Result<f64, String> {
    let text = std::fs::read_to_string(STAND_IN).unwrap();
    assert!(text.contains(".param base"), "{STAND_IN} has no .param base line");
    let text: String = text
        .lines()
        .map(|l| {
            if l.starts_with(".param base") {
                params.to_string()
            } else {
                l.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n";
    let views = scratch(case).join("views");
    std::fs::create_dir_all(&views).unwrap();
    std::fs::write(views.join("mx2_devices.spice"), edit(text)).unwrap();
    let figures = bench::run(
        Path::new("benches/devices.sp"),
        &common::typical(),
        &bench::views(&views).unwrap(),
        &scratch(case).join("run"),
        &["current_error_pct".to_string()],
    )?;
    let value = bench::one(&figures, "current_error_pct", case)?;
    println!("{case}: current_error_pct = {value}");
    Ok(value)
}

fn errors(values: [f64; 7]) -> String {
    let mut line = ".param base = 100u".to_string();
    for (k, e) in values.iter().enumerate() {
        line += &format!(" e{} = {e}", k + 1);
    }
    line
}

#[test]
fn equal_currents_give_no_error() {
    let value = run("equal", &errors([0.0; 7]), |t| t).unwrap();
    assert!(value.abs() < 1e-6);
}

#[test]
fn the_worst_device_is_taken_from_either_end_and_in_either_sense() {
    for (case, values) in [
        ("last_high", [0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0201]),
        ("first_low", [-0.0201, 0.0, 0.0, 0.0, 0.0, 0.0, -0.01]),
        ("first_high", [0.0201, 0.0, 0.0, 0.0, 0.0, 0.0, -0.01]),
        ("last_low", [0.01, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0201]),
        ("middle", [0.0, 0.0, 0.0, 0.0201, 0.0, 0.0, 0.0]),
    ] {
        let value = run(case, &errors(values), |t| t).unwrap();
        assert!((value - 2.01).abs() < 1e-4, "{case}: {value}");
    }
}

#[test]
fn a_device_just_within_the_row_reads_below_it() {
    let value = run("within", &errors([0.0, 0.0, 0.0199, 0.0, 0.0, 0.0, 0.0]), |t| t).unwrap();
    assert!((value - 1.99).abs() < 1e-4, "{value}");
}

#[test]
fn a_missing_copy_or_a_dead_copy_gives_no_figure() {
    let missing = run("missing", &errors([0.0; 7]), |t| {
        t.replace(".subckt mx2_devices_reference", ".subckt absent_reference")
    });
    println!("missing copy: {missing:?}");
    assert!(missing.is_err());
    let dead = run("dead", &errors([0.0; 7]), |t| {
        let at = t.find(".subckt mx2_devices_reference").unwrap();
        let (head, tail) = t.split_at(at);
        format!(
            "{head}{}",
            tail.replacen("b7 TAIL XB i = {base}", "b7 TAIL XB i = 0", 1)
        )
    });
    println!("dead copy: {dead:?}");
    assert!(dead.is_err());
}
