//! Residue and decision-timing bench tests on a behavioural stage

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use suitra::bench;
use suitra::corners::{self, Corner};

const STAND_IN: &str = "tests/cases/behavioural_stage.sp";

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("residue").join(name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn typical() -> Corner {
    corners::from_limits(Path::new("signoff/mx2_stage.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|c| c.name == "tt")
        .unwrap()
}

/// Run a bench on the behavioural stage with its parameters set
fn run(
    bench_name: &str,
    case: &str,
    params: &[(&str, &str)],
    figure: &str,
) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let text = std::fs::read_to_string(STAND_IN).unwrap();
    let line = text
        .lines()
        .find(|l| l.starts_with(".param offset"))
        .unwrap()
        .to_string();
    let mut values = vec![
        ("offset", "0"),
        ("gain", "{56/29}"),
        ("carry", "{28/29}"),
        ("delay", "1n"),
        ("complement_delay", "1n"),
    ];
    for (name, value) in params {
        let slot = values.iter_mut().find(|(n, _)| n == name).unwrap();
        slot.1 = value;
    }
    let written: Vec<String> = values.iter().map(|(n, v)| format!("{n} = {v}")).collect();
    let text = text.replace(&line, &format!(".param {}", written.join(" ")));
    let views = scratch(case).join("views");
    std::fs::create_dir_all(&views).unwrap();
    std::fs::write(views.join("mx2_stage.spice"), text).unwrap();
    std::fs::copy("views/mx2_loads.spice", views.join("mx2_loads.spice")).unwrap();
    let deck = PathBuf::from(format!("benches/{bench_name}.sp"));
    let cells = bench::views(&views).unwrap();
    bench::run(
        &deck,
        &typical(),
        &cells,
        &scratch(case).join("run"),
        &[figure.to_string()],
    )
}

/// The tracking search and the safe-side peak, by hand, for a stage with this trip point
fn hand_peak(offset: f64, gain: f64, carry: f64) -> (f64, f64, f64) {
    let mut x = 0.0;
    let mut above: Option<(f64, f64)> = None;
    let mut below: Option<(f64, f64)> = None;
    for k in 0..7 {
        let high = x > offset;
        let residue = gain * x - if high { carry } else { -carry };
        if high && above.is_none_or(|(a, _)| x < a) {
            above = Some((x, residue.abs()));
        }
        if !high && below.is_none_or(|(b, _)| x > b) {
            below = Some((x, residue.abs()));
        }
        x -= 8e-3 / 2f64.powi(k) * if high { 1.0 } else { -1.0 };
    }
    let ((a, ra), (b, rb)) = (above.unwrap(), below.unwrap());
    let bracket = (a - b).abs();
    (ra + 2.0 * bracket, rb + 2.0 * bracket, (a + b) / 2.0)
}

#[test]
fn residue_peak_matches_the_hand_search_on_either_branch() {
    let (gain, carry) = (56.0 / 29.0, 28.0 / 29.0);

    // Put the trip point either side of zero, so each branch is the larger once
    for (case, offset) in [("above_zero", 3.1e-3), ("below_zero", -3.1e-3)] {
        let figures = run("residue", case, &[("offset", &format!("{offset}"))], "peak_vref").unwrap();
        let (peak_above, peak_below, trip) = hand_peak(offset, gain, carry);
        let printed = figures["peak_vref"][0];
        println!(
            "{case}: trip {:.3} mV, branches {peak_above:.6} and {peak_below:.6} by hand, printed {printed:.6}",
            trip * 1e3
        );
        assert!((printed - peak_above.max(peak_below)).abs() < 2e-5, "{case}");
        assert!((figures["peak_above_vref"][0] - peak_above).abs() < 2e-5, "{case}");
        assert!((figures["peak_below_vref"][0] - peak_below).abs() < 2e-5, "{case}");
        assert!((figures["trip_mv"][0] - trip * 1e3).abs() < 1e-6, "{case}");
    }
}

#[test]
fn residue_peak_follows_the_gain_past_the_limit() {
    // A gain of 2, as the C3 deletion gives, puts the peak just above 1 Vref
    let figures = run("residue", "gain_two", &[("gain", "2"), ("carry", "1")], "peak_vref").unwrap();
    let (peak_above, peak_below, _) = hand_peak(0.0, 2.0, 1.0);
    let printed = figures["peak_vref"][0];
    println!(
        "gain 2: printed {printed:.6}, by hand {:.6}",
        peak_above.max(peak_below)
    );
    assert!(printed > 0.98);
    assert!((printed - peak_above.max(peak_below)).abs() < 2e-5);
}

#[test]
fn residue_search_refuses_a_trip_point_out_of_its_reach() {
    // Reach 15.75 mV either way: just inside prints, just outside prints no figure
    for offset in ["15.6m", "-15.6m"] {
        let figures = run(
            "residue",
            &format!("inside{offset}"),
            &[("offset", offset)],
            "peak_vref",
        )
        .unwrap();
        println!("offset {offset}: trip {} mV", figures["trip_mv"][0]);
    }
    for offset in ["15.9m", "-15.9m"] {
        let case = format!("outside{offset}");
        let error = run("residue", &case, &[("offset", offset)], "peak_vref").unwrap_err();
        println!("offset {offset}: {error}");
        assert!(error.contains("prints no peak_vref"), "{error}");
        let log = std::fs::read_to_string(scratch(&case).join("run").join("run.log")).unwrap();
        assert!(log.contains("outside the search range"));
    }
}

/// Margin by hand: PHI2 rises 6 ns after the strobe starts, less the strobe's own crossing of
/// the switch threshold, the hold's RC and the later of the two delay RCs at half the supply
fn hand_margin(delay_ns: f64, complement_ns: f64) -> f64 {
    let strobe_crossing = 0.5 * (3.3 - 1.5) / 3.3;
    6.0 - strobe_crossing - std::f64::consts::LN_2 * (0.1 + delay_ns.max(complement_ns))
}

#[test]
fn decision_margin_takes_the_later_of_d_and_its_complement() {
    for (case, delay, complement) in [("d_later", 2.0, 1.0), ("complement_later", 1.0, 2.0)] {
        let figures = run(
            "decision_timing",
            case,
            &[
                ("delay", &format!("{delay}n")),
                ("complement_delay", &format!("{complement}n")),
            ],
            "margin_ns",
        )
        .unwrap();
        let printed = figures["margin_ns"][0];
        let hand = hand_margin(delay, complement);
        println!("{case}: margin {printed:.3} ns, by hand {hand:.3} ns");
        assert!((printed - hand).abs() < 0.1, "{case}");
    }
}

#[test]
fn decision_margin_turns_negative_just_past_phi2() {
    // Delays that end just before and just after PHI2 rises
    for (delay, sign) in [(8.0, 1.0), (8.4, -1.0)] {
        let case = format!("delay{delay}");
        let figures = run(
            "decision_timing",
            &case,
            &[
                ("delay", &format!("{delay}n")),
                ("complement_delay", &format!("{delay}n")),
            ],
            "margin_ns",
        )
        .unwrap();
        let printed = figures["margin_ns"][0];
        println!(
            "delay {delay} ns: margin {printed:.3} ns, by hand {:.3} ns",
            hand_margin(delay, delay)
        );
        assert!(printed * sign > 0.0, "delay {delay} ns gave {printed}");
    }
}

#[test]
fn decision_timing_refuses_a_trip_point_out_of_its_reach() {
    // Reach 1.875 mV either way: just inside prints, just outside prints no figure
    for offset in ["1.8m", "-1.8m"] {
        let figures = run(
            "decision_timing",
            &format!("inside{offset}"),
            &[("offset", offset)],
            "margin_ns",
        )
        .unwrap();
        let (rise, fall) = (figures["trip_rise_mv"][0], figures["trip_fall_mv"][0]);
        println!("offset {offset}: trip points {rise} mV rising, {fall} mV falling");
        let set: f64 = offset.trim_end_matches('m').parse().unwrap();
        assert!((rise - set).abs() <= 0.0625 + 1e-9 && (fall - set).abs() <= 0.0625 + 1e-9);
    }
    for offset in ["1.95m", "-1.95m"] {
        let case = format!("outside{offset}");
        let error = run("decision_timing", &case, &[("offset", offset)], "margin_ns").unwrap_err();
        println!("offset {offset}: {error}");
        assert!(error.contains("prints no margin_ns"), "{error}");
        let log = std::fs::read_to_string(scratch(&case).join("run").join("run.log")).unwrap();
        assert!(log.contains("stayed on one side"));
    }
}

#[test]
fn configuration_names_both_benches_and_their_rows() {
    let config = Path::new("signoff/mx2_stage.toml");
    assert_eq!(bench::figures_of(config, "residue").unwrap(), ["peak_vref"]);
    assert_eq!(bench::figures_of(config, "decision_timing").unwrap(), ["margin_ns"]);
    for (name, figure) in [("residue", "peak_vref"), ("decision_timing", "margin_ns")] {
        let expected = vec![figure.to_string()];
        for log in [String::new(), format!("{figure} = nan\n"), format!("{figure} = x\n")] {
            let error = bench::parse_figures(&log, &expected, name).unwrap_err();
            println!("{name} log {log:?}: {error}");
        }
    }
}
