//! Settle bench and settling study tests on a behavioural stage with a known ring and drift

mod common;

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use suitra::bench;
use suitra::verify::settle_study::FIGURES;

const STAND_IN: &str = "tests/cases/ringing_stage.sp";
const DECK: &str = "benches/settle.sp";
const STUDY: &str = "study/settle_real_stage.sp";
const GAIN: f64 = 56.0 / 29.0;
const CARRY: f64 = 28.0 / 29.0;
const DELTA: f64 = 5e-3;

/// PHI2 crosses half the supply 0.25 ns into its edge, which starts 100 ns into the period
const CROSSING: f64 = 0.25e-9;

fn scratch(name: &str) -> PathBuf {
    common::scratch("settle", name)
}

/// Ring amplitude in V and drift in V/s of one branch, both differential
#[derive(Clone, Copy)]
struct Branch {
    ring: f64,
    drift: f64,
}

fn branch(ring: f64, drift: f64) -> Branch {
    Branch { ring, drift }
}

#[derive(Clone, Copy)]
struct Stand {
    low: Branch,
    high: Branch,
    gain: f64,
    carry: f64,
    period: f64,
    tau: f64,
    decision: f64,
}

fn stand(low: Branch, high: Branch) -> Stand {
    Stand {
        low,
        high,
        gain: GAIN,
        carry: CARRY,
        period: 85e-9,
        tau: 40e-9,
        decision: 1.0,
    }
}

/// Stage view text of the stand-in with its parameters set
fn stand_in_text(s: &Stand) -> String {
    let text = std::fs::read_to_string(STAND_IN).unwrap();
    let line = |start: &str| text.lines().find(|l| l.starts_with(start)).unwrap().to_string();
    let (carry_line, ring_line) = (line(".param gain"), line(".param ring_low"));
    text.replace(
        &carry_line,
        &format!(".param gain = {:e} carry = {:e}", s.gain, s.carry),
    )
    .replace(
        &ring_line,
        &format!(
            ".param ring_low = {:e} ring_high = {:e} drift_low = {:e} drift_high = {:e} period = {:e} tau = {:e} \
                 decision = {}",
            s.low.ring, s.high.ring, s.low.drift, s.high.drift, s.period, s.tau, s.decision
        ),
    )
}

/// Run a deck on the stand-in, with the committed comparator as the next stage's and the committed loads
fn run_deck(case: &str, stage_text: &str, deck: &Path) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let views = scratch(case).join("views");
    std::fs::create_dir_all(&views).unwrap();
    std::fs::write(views.join("mx2_stage.spice"), stage_text).unwrap();
    std::fs::copy("views/mx2_comparator.spice", views.join("mx2_comparator.spice")).unwrap();
    std::fs::copy("views/mx2_loads.spice", views.join("mx2_loads.spice")).unwrap();
    let cells = bench::views(&views).unwrap();
    let expected: Vec<String> = FIGURES.iter().map(|s| s.to_string()).collect();
    bench::run(deck, &common::typical(), &cells, &scratch(case).join("run"), &expected)
}

fn run(case: &str, s: &Stand) -> Result<BTreeMap<String, Vec<f64>>, String> {
    run_deck(case, &stand_in_text(s), Path::new(DECK))
}

/// Differential residue of a branch at a time after PHI2 crosses half the supply
fn residue(s: &Stand, low: bool, age: f64) -> f64 {
    let (sign, b) = if low { (1.0, s.low) } else { (-1.0, s.high) };
    s.gain * sign * DELTA - sign * s.carry
        + b.ring * (-age / s.tau).exp() * (2.0 * PI * age / s.period).cos()
        + b.drift * age
}

/// Error at 90 ns, largest error from 85 to 95 ns and drift after 290 ns of a branch, by hand, in mV
fn hand(s: &Stand, low: bool) -> (f64, f64, f64) {
    // Read the held value 499 ns after PHI2 rises, as the bench does
    let held = residue(s, low, 499e-9 - CROSSING);
    let at = |t: f64| residue(s, low, t - CROSSING);
    let error = (at(90e-9) - held).abs();

    // Take the window's largest error on a 1 ps grid
    let window = (0..=10_000)
        .map(|k| (at(85e-9 + k as f64 * 1e-12) - held).abs())
        .fold(0.0, f64::max);

    // Sign the drift positive when the held value lies beyond the output at 90 ns
    let away = if held >= at(90e-9) { 1.0 } else { -1.0 };
    let drift = away * (held - at(290e-9));
    (1e3 * error, 1e3 * window, 1e3 * drift)
}

fn figure(figures: &BTreeMap<String, Vec<f64>>, name: &str) -> f64 {
    bench::one(figures, name, "settle").unwrap()
}

#[test]
fn window_and_drift_match_the_hand_calculation() {
    let s = stand(branch(1e-3, 200.0), branch(0.6e-3, -300.0));
    let figures = run("hand", &s).unwrap();
    for (branch, low) in [("low", true), ("high", false)] {
        let (error, window, drift) = hand(&s, low);
        let printed = [
            figure(&figures, &format!("{branch}_error_mv")),
            figure(&figures, &format!("{branch}_window_mv")),
            figure(&figures, &format!("{branch}_drift_mv")),
        ];
        println!(
            "{branch}: error {error:.5} mV, window {window:.5} mV, drift {drift:+.5} mV by hand; \
             printed {:.5}, {:.5}, {:+.5}",
            printed[0], printed[1], printed[2]
        );

        // Hold each figure to 1 uV, well inside a factor of 2 or an edge swapped for the other
        for (by_hand, got) in [error, window, drift].iter().zip(printed) {
            assert!(
                (by_hand - got).abs() < 1e-3,
                "{branch}: {by_hand} by hand, {got} printed"
            );
        }
    }
}

#[test]
fn window_takes_the_larger_branch_in_either_order() {
    let (large, small) = (branch(0.8e-3, 0.0), branch(0.3e-3, 0.0));
    for (case, low, high, larger) in [
        ("window_low_larger", large, small, "low_window_mv"),
        ("window_high_larger", small, large, "high_window_mv"),
    ] {
        let figures = run(case, &stand(low, high)).unwrap();
        let (low_mv, high_mv, window) = (
            figure(&figures, "low_window_mv"),
            figure(&figures, "high_window_mv"),
            figure(&figures, "window_mv"),
        );
        println!("{case}: low {low_mv:.5} mV, high {high_mv:.5} mV, window_mv {window:.5} mV");
        assert!((low_mv - high_mv).abs() > 0.01, "{case}: the branches should differ");
        assert_eq!(window, figure(&figures, larger), "{case}");
        assert_eq!(window, low_mv.max(high_mv), "{case}");
    }
}

#[test]
fn drift_takes_the_lesser_branch_in_either_order_and_its_side() {
    // A ring that leaves the output at 90 ns beyond the held value turns the drift to the unsafe side
    let unsafe_side = branch(1e-3, 100.0);
    let safe_side = branch(0.0, 100.0);
    for (case, low, high) in [
        ("drift_low_unsafe", unsafe_side, safe_side),
        ("drift_high_unsafe", safe_side, unsafe_side),
    ] {
        let s = stand(low, high);
        let figures = run(case, &s).unwrap();
        let (low_mv, high_mv, drift) = (
            figure(&figures, "low_drift_mv"),
            figure(&figures, "high_drift_mv"),
            figure(&figures, "drift_mv"),
        );
        let (by_hand_low, by_hand_high) = (hand(&s, true).2, hand(&s, false).2);
        println!(
            "{case}: low {low_mv:+.5} mV, high {high_mv:+.5} mV, drift_mv {drift:+.5} mV; \
             by hand {by_hand_low:+.5} and {by_hand_high:+.5}"
        );
        assert!(
            by_hand_low * by_hand_high < 0.0,
            "{case}: one branch should read on each side"
        );
        assert!((low_mv - by_hand_low).abs() < 1e-3 && (high_mv - by_hand_high).abs() < 1e-3);
        assert!(drift < 0.0, "{case}");
        assert_eq!(drift, low_mv.min(high_mv), "{case}");
    }
}

/// Whether a run's log holds a line
fn log_holds(case: &str, text: &str) -> bool {
    std::fs::read_to_string(scratch(case).join("run").join("run.log"))
        .unwrap()
        .contains(text)
}

#[test]
fn carry_guard_refuses_every_figure_just_past_its_bound() {
    // The guard needs each residue beyond 0.9 of the carry, reached at a stand-in carry of 0.87862
    let still = branch(0.0, 0.0);
    for (deck, name) in [(DECK, "bench"), (STUDY, "study")] {
        let inside = Stand {
            carry: 0.8787,
            ..stand(still, still)
        };
        let case = format!("carry_inside_{name}");
        let figures = run_deck(&case, &stand_in_text(&inside), Path::new(deck)).unwrap();
        println!("{name}, carry 0.8787: window_mv {}", figure(&figures, "window_mv"));

        let past = Stand {
            carry: 0.8785,
            ..stand(still, still)
        };
        let case = format!("carry_past_{name}");
        let error = run_deck(&case, &stand_in_text(&past), Path::new(deck)).unwrap_err();
        println!("{name}, carry 0.8785: {error}");
        assert!(error.contains("prints no"), "{error}");
        assert!(log_holds(&case, "not near the lower carry branch"));
        assert!(log_holds(&case, "not near the upper carry branch"));
    }
}

#[test]
fn run_length_guard_refuses_every_figure_just_past_its_bound() {
    let text = stand_in_text(&stand(branch(1e-3, 100.0), branch(1e-3, 100.0)));

    // Stop each run just inside and just past the 0.1 ns that the guard allows
    for (deck, run_line, stop, refused) in [
        (DECK, "tran 0.1n 600n 0 0.2n", "599.95n", false),
        (DECK, "tran 0.1n 600n 0 0.2n", "599.85n", true),
        (DECK, "tran 0.1n 800n 0 0.2n", "799.95n", false),
        (DECK, "tran 0.1n 800n 0 0.2n", "799.85n", true),
        (STUDY, "tran 0.1n 1000n 0 0.2n", "999.95n", false),
        (STUDY, "tran 0.1n 1000n 0 0.2n", "999.85n", true),
        (STUDY, "tran 0.1n 1200n 0 0.2n", "1199.95n", false),
        (STUDY, "tran 0.1n 1200n 0 0.2n", "1199.85n", true),
    ] {
        let text_of_deck = std::fs::read_to_string(deck).unwrap();
        let case = format!("stop_{stop}");
        let planted = text_of_deck.replace(run_line, &format!("tran 0.1n {stop} 0 0.2n"));
        assert_ne!(planted, text_of_deck, "{deck} has no line {run_line}");
        let path = scratch(&case).join("deck.sp");
        std::fs::write(&path, planted).unwrap();
        let result = run_deck(&case, &text, &path);
        println!(
            "{deck}: {run_line} stopped at {stop}: {:?}",
            result.as_ref().map(|f| f["window_mv"][0])
        );
        assert_eq!(result.is_err(), refused, "{case}");
        if refused {
            assert!(log_holds(&case, "stopped at"), "{case}");
        }
    }
}

#[test]
fn garbled_or_missing_stage_fails() {
    let text = stand_in_text(&stand(branch(0.0, 0.0), branch(0.0, 0.0)));

    // Cut the stand-in short, so its subcircuit never ends
    let cut = &text[..text.find(".model").unwrap()];
    for (deck, case) in [(DECK, "cut_short_bench"), (STUDY, "cut_short_study")] {
        let error = run_deck(case, cut, Path::new(deck)).unwrap_err();
        println!("{deck}, stand-in cut short: {error}");
        assert!(error.contains("ngspice failed"), "{error}");
    }

    // Leave the stage out of the views
    let views = scratch("no_stage").join("views");
    std::fs::create_dir_all(&views).unwrap();
    std::fs::copy("views/mx2_comparator.spice", views.join("mx2_comparator.spice")).unwrap();
    let cells = bench::views(&views).unwrap();
    let expected: Vec<String> = FIGURES.iter().map(|s| s.to_string()).collect();
    let error = bench::run(
        Path::new(DECK),
        &common::typical(),
        &cells,
        &scratch("no_stage").join("run"),
        &expected,
    )
    .unwrap_err();
    println!("no stage: {error}");

    // Refuse a log whose new figures are missing or not numbers
    let log_with = |name: &str, value: Option<&str>| -> String {
        FIGURES
            .iter()
            .filter_map(|f| match (*f == name, value) {
                (false, _) => Some(format!("{f} = 0.1\n")),
                (true, Some(v)) => Some(format!("{f} = {v}\n")),
                (true, None) => None,
            })
            .collect()
    };
    assert!(bench::parse_figures(&log_with("", None), &expected, "settle").is_ok());
    for name in FIGURES {
        for bad in ["nan", "x", "1e400"] {
            let log = log_with(name, Some(bad));
            assert!(
                bench::parse_figures(&log, &expected, "settle").is_err(),
                "{name} = {bad}"
            );
        }
        let error = bench::parse_figures(&log_with(name, None), &expected, "settle").unwrap_err();
        assert!(error.contains(&format!("prints no {name}")), "{error}");
    }
}

/// Run the study with the stand-in as both stages and the committed loads
fn run_study(case: &str, s: &Stand) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let views = scratch(case).join("views");
    std::fs::create_dir_all(&views).unwrap();
    std::fs::write(views.join("mx2_stage.spice"), stand_in_text(s)).unwrap();
    std::fs::copy("views/mx2_loads.spice", views.join("mx2_loads.spice")).unwrap();
    let cells = bench::views(&views).unwrap();
    let mut expected: Vec<String> = FIGURES.iter().map(|s| s.to_string()).collect();
    expected.extend(["stored_low_v".to_string(), "stored_high_v".to_string()]);
    bench::run(
        Path::new(STUDY),
        &common::typical(),
        &cells,
        &scratch(case).join("run"),
        &expected,
    )
}

#[test]
fn study_matches_the_hand_calculation_and_picks_in_either_order() {
    // Read each branch of the first stage, whose output the stand-in's load does not move
    let (first, second) = (branch(1e-3, 200.0), branch(0.6e-3, -300.0));
    for (case, s) in [
        ("study_hand", stand(first, second)),
        ("study_swapped", stand(second, first)),
    ] {
        let figures = run_study(case, &s).unwrap();
        let mut by_hand = Vec::new();
        for (branch, low) in [("low", true), ("high", false)] {
            let (error, window, drift) = hand(&s, low);
            let printed = [
                figure(&figures, &format!("{branch}_error_mv")),
                figure(&figures, &format!("{branch}_window_mv")),
                figure(&figures, &format!("{branch}_drift_mv")),
            ];
            println!(
                "{case} {branch}: error {error:.5} mV, window {window:.5} mV, drift {drift:+.5} mV by hand; \
                 printed {:.5}, {:.5}, {:+.5}",
                printed[0], printed[1], printed[2]
            );
            for (value, got) in [error, window, drift].iter().zip(printed) {
                assert!(
                    (value - got).abs() < 1e-3,
                    "{case} {branch}: {value} by hand, {got} printed"
                );
            }
            by_hand.push((error, window, drift));
        }

        // Pick the larger error and window and the lesser drift
        let (low, high) = (by_hand[0], by_hand[1]);
        for (name, value) in [
            ("error_mv", low.0.max(high.0)),
            ("window_mv", low.1.max(high.1)),
            ("drift_mv", low.2.min(high.2)),
        ] {
            assert!((figure(&figures, name) - value).abs() < 1e-3, "{case}: {name}");
        }
    }
}

/// Gain at which a still stand-in's second stage holds `stored` V after the first stage's carry residue
fn gain_for_stored(stored: f64) -> f64 {
    // The second stage holds g (carry - g delta) - carry, and the root near 1 is taken
    let (a, b, c) = (-DELTA, CARRY, -CARRY - stored);
    (-b + (b * b - 4.0 * a * c).sqrt()) / (2.0 * a)
}

#[test]
fn study_refuses_a_second_stage_without_the_opposite_state_just_past_zero() {
    let still = branch(0.0, 0.0);

    // Hold the second stage's residue 1 mV either side of zero
    for (stored, refused) in [(1e-3, false), (-1e-3, true)] {
        let gain = gain_for_stored(stored);
        let case = format!("stored_{stored}");
        let result = run_study(
            &case,
            &Stand {
                gain,
                ..stand(still, still)
            },
        );
        match &result {
            Ok(figures) => {
                let (low, high) = (figure(figures, "stored_low_v"), figure(figures, "stored_high_v"));
                println!("gain {gain:.6}: stored {low:+.6} V and {high:+.6} V");
                assert!((low - stored).abs() < 1e-4 && (high + stored).abs() < 1e-4, "{case}");
            }
            Err(error) => println!("gain {gain:.6}: {error}"),
        }
        assert_eq!(result.is_err(), refused, "{case}");
        if refused {
            assert!(log_holds(&case, "not a positive residue"), "{case}");
            assert!(log_holds(&case, "not a negative residue"), "{case}");
        }
    }

    // Turn the second stage's decisions against its residues
    let flipped = Stand {
        decision: -1.0,
        ..stand(still, still)
    };
    let error = run_study("decision_flipped", &flipped).unwrap_err();
    println!("decisions flipped: {error}");
    assert!(log_holds(
        "decision_flipped",
        "before cycle 2 the second stage decided low"
    ));
    assert!(log_holds(
        "decision_flipped",
        "before cycle 3 the second stage decided high"
    ));
}
