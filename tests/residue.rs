//! Residue and decision-timing bench tests on a behavioural stage

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use suitra::bench;

const STAND_IN: &str = "tests/cases/behavioural_stage.sp";

fn scratch(name: &str) -> PathBuf {
    common::scratch("residue", name)
}

/// Run a bench on the behavioural stage with its parameters set
fn run(
    bench_name: &str,
    case: &str,
    params: &[(&str, &str)],
    figure: &str,
) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let text = std::fs::read_to_string(STAND_IN).unwrap();
    let mut values = vec![
        ("offset", "0"),
        ("gain", "{56/29}"),
        ("carry", "{28/29}"),
        ("high_carry", "{carry}"),
        ("low_carry", "{carry}"),
        ("delay", "1n"),
        ("complement_delay", "1n"),
        ("late_below", "0"),
        ("late_delay", "10n"),
    ];
    for (name, value) in params {
        let slot = values.iter_mut().find(|(n, _)| n == name).unwrap();
        slot.1 = value;
    }

    // Write the parameters in place of the stand-in's own statement and its continuation lines
    let written: Vec<String> = values.iter().map(|(n, v)| format!("{n} = {v}")).collect();
    let mut lines: Vec<String> = Vec::new();
    let mut in_statement = false;
    for line in text.lines() {
        if line.starts_with(".param offset") {
            lines.push(format!(".param {}", written.join(" ")));
            in_statement = true;
        } else if !(in_statement && line.starts_with('+')) {
            lines.push(line.to_string());
            in_statement = false;
        }
    }
    assert!(
        lines.iter().any(|l| l.starts_with(".param offset")),
        "{STAND_IN} has no .param offset line"
    );
    let text = lines.join("\n") + "\n";
    let views = scratch(case).join("views");
    std::fs::create_dir_all(&views).unwrap();
    std::fs::write(views.join("mx2_stage.spice"), text).unwrap();
    std::fs::copy("views/mx2_loads.spice", views.join("mx2_loads.spice")).unwrap();
    let deck = PathBuf::from(format!("benches/{bench_name}.sp"));
    let cells = bench::views(&views).unwrap();
    bench::run(
        &deck,
        &common::typical(),
        &cells,
        &scratch(case).join("run"),
        &[figure.to_string()],
    )
}

/// Inputs of the tracking search's bracket by hand: the least decided high and the greatest decided low
fn hand_bracket(offset: f64) -> (f64, f64) {
    let mut x = 0.0;
    let mut above = f64::INFINITY;
    let mut below = f64::NEG_INFINITY;
    for k in 0..6 {
        let high = x > offset;
        if high {
            above = above.min(x);
        } else {
            below = below.max(x);
        }
        x -= 4e-3 / 2f64.powi(k) * if high { 1.0 } else { -1.0 };
    }
    (above, below)
}

/// The tracking search and the safe-side peak, by hand, for a stage with this trip point
fn hand_peak(offset: f64, gain: f64, carry: f64) -> (f64, f64, f64) {
    let (above, below) = hand_bracket(offset);
    let bracket = above - below;
    let peak_above = carry - gain * above + 2.0 * bracket;
    let peak_below = gain * below + carry + 2.0 * bracket;
    (peak_above, peak_below, (above + below) / 2.0)
}

/// Least magnitude that the bench accepts at the end of each branch, in Vref
const END_BOUND: f64 = 0.9 * 28.0 / 29.0;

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
    // Reach 7.75 mV either way: just inside prints, just outside prints no figure
    for offset in ["7.6m", "-7.6m"] {
        let figures = run(
            "residue",
            &format!("inside{offset}"),
            &[("offset", offset)],
            "peak_vref",
        )
        .unwrap();
        println!("offset {offset}: trip {} mV", figures["trip_mv"][0]);
    }
    for offset in ["7.9m", "-7.9m"] {
        let case = format!("outside{offset}");
        let error = run("residue", &case, &[("offset", offset)], "peak_vref").unwrap_err();
        println!("offset {offset}: {error}");
        assert!(error.contains("outside the search range"), "{error}");
        let log = std::fs::read_to_string(scratch(&case).join("run").join("run.log")).unwrap();
        assert!(!log.contains("peak_vref ="), "{log}");
    }
}

#[test]
fn residue_refuses_a_dead_stage_and_swapped_gating() {
    // Stick the output at VCM, then swap the reference gating, so each branch ends short or on the wrong side
    let cases: [(&str, &[(&str, &str)]); 2] = [
        ("dead_stage", &[("gain", "0"), ("carry", "0")]),
        ("swapped_gating", &[("carry", "{-28/29}")]),
    ];
    for (case, params) in cases {
        let error = run("residue", case, params, "peak_vref").unwrap_err();
        println!("{case}: {error}");
        assert!(error.contains("the branch decided high ends at"), "{error}");
        assert!(error.contains("the branch decided low ends at"), "{error}");
        let log = std::fs::read_to_string(scratch(case).join("run").join("run.log")).unwrap();
        assert!(!log.contains("peak_vref ="), "{log}");
    }
}

#[test]
fn residue_bounds_each_branch_at_0_9_of_the_carry() {
    let (gain, carry) = (56.0 / 29.0, 28.0 / 29.0);
    let (above, below) = hand_bracket(0.0);

    // End one branch 0.002 Vref inside or outside the bound, and the other at the full carry
    for (case, branch, step) in [
        ("high_inside", "high", 0.002),
        ("high_outside", "high", -0.002),
        ("low_inside", "low", 0.002),
        ("low_outside", "low", -0.002),
    ] {
        let end = END_BOUND + step;
        let (high_carry, low_carry) = if branch == "high" {
            (gain * above + end, carry)
        } else {
            (carry, end - gain * below)
        };
        let (high_text, low_text) = (format!("{high_carry}"), format!("{low_carry}"));
        let params = [("high_carry", high_text.as_str()), ("low_carry", low_text.as_str())];
        let result = run("residue", case, &params, "peak_vref");
        let (end_above, end_below) = (gain * above - high_carry, gain * below + low_carry);
        println!("{case}: ends {end_above:.6} and {end_below:.6} Vref by hand, bound {END_BOUND:.6}");

        if step > 0.0 {
            let figures = result.unwrap();
            let bracket = above - below;
            let hand = (-end_above + 2.0 * bracket).max(end_below + 2.0 * bracket);
            let printed = figures["peak_vref"][0];
            println!(
                "{case}: printed ends {} and {}, peak {printed:.6}, by hand {hand:.6}",
                figures["end_above_vref"][0], figures["end_below_vref"][0]
            );
            assert!((figures["end_above_vref"][0] - end_above).abs() < 2e-5, "{case}");
            assert!((figures["end_below_vref"][0] - end_below).abs() < 2e-5, "{case}");
            assert!((printed - hand).abs() < 2e-5, "{case}");
        } else {
            let error = result.unwrap_err();
            println!("{case}: {error}");
            let other = if branch == "high" { "low" } else { "high" };
            assert!(
                error.contains(&format!("the branch decided {branch} ends at")),
                "{error}"
            );
            assert!(
                !error.contains(&format!("the branch decided {other} ends at")),
                "{error}"
            );
        }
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
        assert!(error.contains("stayed on one side"), "{error}");
        let log = std::fs::read_to_string(scratch(&case).join("run").join("run.log")).unwrap();
        assert!(!log.contains("margin_ns ="), "{log}");
    }
}

#[test]
fn decision_timing_times_0_25_to_0_375_mv_past_the_trip_point() {
    // Put the trip point off the search's grid, so the timed decisions lie 0.345 mV (rising) and
    // 0.28 mV (falling) past it, and make D late only below an overdrive
    let late = hand_margin(10.0, 10.0);
    let on_time = hand_margin(1.0, 1.0);
    for (case, offset_mv, late_below, rise_late, fall_late) in [
        ("late_below_0.375", 0.03, "0.375m", true, true),
        ("late_below_0.25", 0.03, "0.25m", false, false),
        ("late_below_0.3", 0.03, "0.3m", false, true),
        ("late_below_0.3_mirrored", -0.03, "0.3m", true, false),
    ] {
        let offset = format!("{offset_mv}m");
        let figures = run(
            "decision_timing",
            case,
            &[("offset", &offset), ("late_below", late_below)],
            "margin_ns",
        )
        .unwrap();
        let (rise, fall, margin) = (
            figures["rise_margin_ns"][0],
            figures["fall_margin_ns"][0],
            figures["margin_ns"][0],
        );

        // Read each timed input's overdrive back from its searched input, which the bench prints as its trip point
        let rise_overdrive = figures["trip_rise_mv"][0] + 0.3125 - offset_mv;
        let fall_overdrive = offset_mv - (figures["trip_fall_mv"][0] - 0.3125);
        println!(
            "{case}: overdrives {rise_overdrive:.4} mV rising, {fall_overdrive:.4} mV falling, \
             margins {rise:.3} ns rising, {fall:.3} ns falling, {margin:.3} ns printed"
        );
        for overdrive in [rise_overdrive, fall_overdrive] {
            assert!((0.25..=0.375).contains(&overdrive), "{case}: overdrive {overdrive} mV");
        }
        let expect = |is_late: bool| if is_late { late } else { on_time };
        assert!((rise - expect(rise_late)).abs() < 0.1, "{case}: rising {rise}");
        assert!((fall - expect(fall_late)).abs() < 0.1, "{case}: falling {fall}");
        assert!((margin - rise.min(fall)).abs() < 1e-9, "{case}");
        assert_eq!(margin < 0.0, rise_late || fall_late, "{case}: margin {margin}");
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
