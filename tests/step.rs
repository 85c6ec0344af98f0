//! Step model tests

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::PathBuf;
use std::process::Command;
use std::sync::{Mutex, MutexGuard};
use suitra::bench::parse_figures;
use suitra::sizing::step::{self, Loop};

/// Design point of the amplify loop (β, pair range, step and error bound)
const BETA: f64 = 0.49;
const V_PAIR: f64 = 2.0 / 14.0;
const V0: f64 = 0.97;
const EPSILON: f64 = 0.25e-3;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("step").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Turn to run ngspice, so that this file starts one run at a time
fn ngspice_turn() -> MutexGuard<'static, ()> {
    static TURN: Mutex<()> = Mutex::new(());
    TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Loop at the design's β and pair range with the second pole placed for a phase margin
fn design_loop(gbw_hz: f64, margin_deg: f64) -> Loop {
    let ratio = step::pole_ratio_for_margin(margin_deg).unwrap();
    Loop {
        beta: BETA,
        gbw_hz,
        p2_hz: ratio * BETA * gbw_hz,
        v_pair: V_PAIR,
    }
}

/// Loop with the second pole at `ratio` times β·GBW
fn loop_at(beta: f64, gbw_hz: f64, ratio: f64, v_pair: f64) -> Loop {
    Loop {
        beta,
        gbw_hz,
        p2_hz: ratio * beta * gbw_hz,
        v_pair,
    }
}

/// Macro-model elements of the loop: tanh pair into a 1 pF Miller integrator, then an RC pole
fn macro_model(lp: &Loop, pair_input: &str) -> String {
    let cc = 1e-12;
    let r2 = 1e3;
    let i_tail = 2.0 * PI * lp.gbw_hz * cc * lp.v_pair;
    let c2 = 1.0 / (2.0 * PI * lp.p2_hz * r2);
    format!(
        "b1 0 int i = {i_tail:.12e}*tanh({:.12e}*({pair_input})/{:.12e})\n\
         c1 int 0 {cc:e}\n\
         e2 buf 0 int 0 1\n\
         r2 buf out {r2:e}\n\
         c2 out 0 {c2:.12e}\n",
        lp.beta, lp.v_pair
    )
}

/// Transient deck of a step of `v0` that measures the first and last crossing of the error band
fn step_deck(lp: &Loop, v0: f64, epsilon: f64, t_stop: f64) -> String {
    let max_step = lp.tau().min(1.0 / (2.0 * PI * lp.p2_hz)) / 400.0;
    format!(
        "* step of the amplify loop macro-model\n\
         vt t 0 dc {v0:e}\n\
         {}\
         berr err 0 v = abs(v(out)-v(t))\n\
         .ic v(int)=0 v(out)=0\n\
         .options reltol=1e-6 abstol=1e-15 vntol=1e-9\n\
         .control\n\
         tran {max_step:.6e} {t_stop:.6e} 0 {max_step:.6e} uic\n\
         meas tran t_first when v(err)={epsilon:e} cross=1\n\
         meas tran t_settle when v(err)={epsilon:e} cross=last\n\
         meas tran error_end find v(err) at={t_stop:.6e}\n\
         .endc\n\
         .end\n",
        macro_model(lp, "v(t)-v(out)")
    )
}

/// AC deck of the loop gain, broken at the pair's input, that measures crossover and phase there
fn loop_gain_deck(lp: &Loop) -> String {
    // Hold the integrator's DC level with 1 Tohm, whose pole near 0.16 Hz leaves the phase at MHz alone
    format!(
        "* loop gain of the amplify loop macro-model\n\
         vin in 0 dc 0 ac 1\n\
         {}\
         rdc int 0 1e12\n\
         .control\n\
         ac dec 200 1e5 1e10\n\
         meas ac crossover when vdb(out)=0\n\
         meas ac phase find vp(out) when vdb(out)=0\n\
         .endc\n\
         .end\n",
        macro_model(lp, "v(in)")
    )
}

/// One ngspice run in its own folder, each named figure read once and as a finite number
fn ngspice(name: &str, deck: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let dir = scratch(name);
    std::fs::write(dir.join("run.sp"), deck).unwrap();
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n").unwrap();

    // Run and keep the log
    println!("running ngspice in {}", dir.display());
    let output = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(&dir)
        .output()
        .map_err(|e| format!("{name}: cannot start ngspice: {e}"))?;
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    std::fs::write(dir.join("run.log"), &log).unwrap();
    if !output.status.success() {
        return Err(format!("{name}: ngspice failed ({})", output.status));
    }

    // Read every figure strictly
    let expected: Vec<String> = names.iter().map(|n| n.to_string()).collect();
    let figures = parse_figures(&log, &expected, name)?;
    let mut values = BTreeMap::new();
    for n in names {
        match figures[*n].as_slice() {
            [value] => values.insert(n.to_string(), *value),
            many => return Err(format!("{name}: {n} is printed {} times", many.len())),
        };
    }
    Ok(values)
}

/// Settling figures of the macro-model, checked to end inside the band
fn ngspice_settle(name: &str, lp: &Loop, v0: f64, epsilon: f64, t_stop: f64) -> Result<(f64, f64), String> {
    let figures = ngspice(
        name,
        &step_deck(lp, v0, epsilon, t_stop),
        &["t_first", "t_settle", "error_end"],
    )?;
    let (first, last, end) = (figures["t_first"], figures["t_settle"], figures["error_end"]);
    if !(end < epsilon) {
        return Err(format!(
            "{name}: the error is {end:e} V at the end of the run, outside the band"
        ));
    }
    if !(0.0 < first && first <= last && last < t_stop) {
        return Err(format!(
            "{name}: crossings at {first:e} and {last:e} s lie outside the run"
        ));
    }
    Ok((first, last))
}

/// Crossover and phase margin of a loop-gain run, checked to lie inside the sweep
fn ngspice_margin(name: &str, deck: &str) -> Result<(f64, f64), String> {
    let figures = ngspice(name, deck, &["crossover", "phase"])?;
    let (crossover, phase) = (figures["crossover"], figures["phase"]);

    // Refuse a crossover at the sweep's ends, because ngspice prints 0 when its vector is missing
    if !(1e5 < crossover && crossover < 1e10) {
        return Err(format!("{name}: crossover = {crossover:e} Hz lies outside the sweep"));
    }

    // Read the phase in radians, which must lie between -90 and -180 degrees for two poles
    if !(-PI <= phase && phase <= -PI / 2.0) {
        return Err(format!(
            "{name}: phase = {phase} rad at the crossover is not a two-pole loop's"
        ));
    }
    Ok((crossover, 180.0 + phase.to_degrees()))
}

/// Local extremes of the output error of a waveform, as (time, error)
fn error_peaks(wave: &[(f64, f64)], v0: f64) -> Vec<(f64, f64)> {
    wave.windows(3)
        .filter(|w| (w[1].1 - w[0].1) * (w[2].1 - w[1].1) < 0.0)
        .map(|w| (w[1].0, w[1].1 - v0))
        .collect()
}

#[test]
fn slewing_single_pole_matches_the_hand_formula() {
    // Place p2 at 1000 β·GBW, so the loop has one pole to 0.1%
    let lp = loop_at(0.5, 10e6, 1000.0, 0.2);
    let (v0, epsilon) = (1.0, 1e-3);
    let tau = lp.tau();

    // Work the formula by hand: τ = 1/(2π 0.5 10 MHz) = 31.83 ns, V_L = 0.2/0.5 = 0.4 V,
    // T = τ[(1/0.4 - 1) + ln(0.4/0.001)] = τ(1.5 + 5.991) = 7.491τ = 238.5 ns
    let hand = 238.46e-9;
    let formula = step::single_pole_time(tau, v0, lp.v_linear(), epsilon);
    println!(
        "τ {tau:.4e} s, V_L {} V, formula {formula:.4e} s, hand {hand:.4e} s",
        lp.v_linear()
    );
    assert!((tau / 31.831e-9 - 1.0).abs() < 1e-4);
    assert!((formula / hand - 1.0).abs() < 1e-4);

    // The tanh pair gives less current than the hard limit min(x, 1) at every error, most near
    // V_L (tanh 1 = 0.76), so the model arrives later. With x = error/V_L it obeys dx/dt = -tanh(x)/τ,
    // whose exact time is τ ln(sinh x0/sinh xε) = τ ln(6.0502/0.0025) = 7.792τ. The gap to the hard
    // limit therefore stays between 0 and (1 - ln 2)τ = 0.307τ for every step that slews.
    let model = step::settle_time(&lp, v0, epsilon).unwrap();
    let exact_tanh = tau * ((v0 / lp.v_linear()).sinh() / (epsilon / lp.v_linear()).sinh()).ln();
    let gap = (model - formula) / tau;
    println!(
        "model {model:.4e} s ({:.4}τ), formula {:.4}τ, gap {gap:.4}τ, exact tanh {:.4}τ",
        model / tau,
        formula / tau,
        exact_tanh / tau
    );

    // Hold the gap to 0..0.32τ, which a factor of 2 (7.5τ) or a swapped ratio (0.9τ or more) breaks
    assert!((0.0..=0.32).contains(&gap), "gap {gap}τ to the hard-limit formula");
    assert!(
        (model / exact_tanh - 1.0).abs() < 2e-3,
        "{model:e} against {exact_tanh:e}"
    );
}

#[test]
fn single_pole_time_branches_match_hand_values() {
    let tau = 10e-9;

    // Check each branch: ln(0.1/0.001) = 4.6052, 2/0.1 - 1 + ln(100) = 23.6052, (1 - 0.001)/0.0005 = 1998
    let cases = [
        ("no slewing", 0.1, 0.2, 1e-3, 4.605170e-8),
        ("slewing, then linear", 2.0, 0.1, 1e-3, 2.360517e-7),
        ("slewing to the end", 1.0, 5e-4, 1e-3, 1.998e-5),
    ];
    for (name, v0, v_linear, epsilon, hand) in cases {
        let value = step::single_pole_time(tau, v0, v_linear, epsilon);
        println!("{name}: formula {value:.6e} s, hand {hand:.6e} s");
        assert!((value / hand - 1.0).abs() < 1e-6, "{name}");
    }

    // Check the 8.3τ of the design note "Settling and GBW" (0.97 V, V_L 0.36 V, ε 0.5 mV)
    let note = step::single_pole_time(1.0, 0.97, 0.36, 0.5e-3);
    println!("design note: formula {note:.4}τ, note 8.3τ");
    assert!((note - 8.3).abs() < 0.05);
}

#[test]
fn no_slewing_settles_in_one_log() {
    // Keep V0 at 1% of V_L (40 V), where tanh is linear to 3e-5
    let lp = loop_at(0.5, 10e6, 1000.0, 20.0);
    let (v0, epsilon): (f64, f64) = (0.4, 1e-3);

    // Work it by hand: T = τ ln(0.4/0.001) = 5.9915τ = 190.7 ns
    let hand = lp.tau() * (v0 / epsilon).ln();
    let model = step::settle_time(&lp, v0, epsilon).unwrap();
    println!(
        "no slewing: model {model:.5e} s, τ ln(V0/ε) {hand:.5e} s, ratio {:.5}",
        model / hand
    );
    assert!((model / hand - 1.0).abs() < 2e-3);
    assert!((step::single_pole_time(lp.tau(), v0, lp.v_linear(), epsilon) / hand - 1.0).abs() < 1e-12);
}

#[test]
fn slewing_to_the_end_is_a_ramp() {
    // Place p2 at 10 β·GBW, whose delay of τ/10 is 1e-4 of these ramps
    let v0 = 1.0;
    for (name, epsilon, v_linear) in [("V_L at ε", 1e-3, 1e-3), ("V_L at ε/10", 1e-2, 1e-3)] {
        let lp = loop_at(0.5, 10e6, 10.0, v_linear * 0.5);

        // Work the ramp by hand: SR = 2π 10 MHz 0.5 mV = 31.42 kV/s, T = 0.999/SR = 31.80 us and 0.99/SR = 31.51 us
        let ramp = (v0 - epsilon) / lp.slew_rate();
        let model = step::settle_time(&lp, v0, epsilon).unwrap();
        let formula = step::single_pole_time(lp.tau(), v0, lp.v_linear(), epsilon);
        println!(
            "{name} (ε {epsilon} V, V_L {} V): model {model:.5e} s, ramp {ramp:.5e} s, formula {formula:.5e} s",
            lp.v_linear()
        );
        assert!((model / ramp - 1.0).abs() < 1e-3, "{name}");
        assert!((formula / ramp - 1.0).abs() < 1e-12, "{name}");
    }
}

#[test]
fn design_point_matches_an_ngspice_macro_model() {
    let _turn = ngspice_turn();
    let lp = design_loop(40e6, 65.0);
    let model = step::settle_time(&lp, V0, EPSILON).unwrap();
    let (first, last) = ngspice_settle("design_tran", &lp, V0, EPSILON, 4.0 * model).unwrap();
    println!(
        "β {BETA}, GBW 40 MHz, p2 {:.4} MHz, V_pair {V_PAIR:.4} V: model {model:.5e} s, \
         ngspice {last:.5e} s (first entry {first:.5e} s)",
        lp.p2_hz / 1e6
    );
    assert!(
        (model / last - 1.0).abs() < 0.1,
        "model {model:e} s, ngspice {last:e} s"
    );
}

#[test]
fn phase_margin_matches_an_ngspice_ac_run_and_a_hand_value() {
    let _turn = ngspice_turn();
    let lp = design_loop(40e6, 65.0);
    let (crossover, margin) = ngspice_margin("design_ac", &loop_gain_deck(&lp)).unwrap();
    println!(
        "crossover: model {:.6e} Hz, ngspice {crossover:.6e} Hz. phase margin: model {:.4}, ngspice {margin:.4} degrees",
        lp.crossover_hz(),
        lp.phase_margin_deg()
    );
    assert!((lp.crossover_hz() / crossover - 1.0).abs() < 1e-3);
    assert!((lp.phase_margin_deg() - margin).abs() < 0.05);

    // Work p2 = β·GBW by hand: fc² = a²(√5 - 1)/2, fc = 0.78615a, PM = 90 - atan(0.78615) = 51.827 degrees
    let equal = loop_at(0.5, 10e6, 1.0, 0.2);
    println!(
        "p2 = β·GBW: crossover {:.5e} Hz against 3.93075e6, margin {:.4} against 51.827 degrees",
        equal.crossover_hz(),
        equal.phase_margin_deg()
    );
    assert!((equal.crossover_hz() / 3.93075e6 - 1.0).abs() < 1e-5);
    assert!((equal.phase_margin_deg() - 51.827).abs() < 1e-3);
}

#[test]
fn ngspice_figures_that_are_missing_fail() {
    let _turn = ngspice_turn();

    // Ask for a band of 2 V around a 0.97 V step, which the error never crosses
    let lp = design_loop(40e6, 65.0);
    let error = ngspice_settle("no_crossing", &lp, V0, 2.0, 400e-9).unwrap_err();
    println!("band never crossed: {error}");
    assert!(error.contains("t_first") || error.contains("t_settle"), "{error}");

    // Stop the run before the loop settles
    let error = ngspice_settle("stopped_early", &lp, V0, EPSILON, 40e-9).unwrap_err();
    println!("run stopped early: {error}");
    assert!(
        error.contains("outside the band") || error.contains("t_settle"),
        "{error}"
    );

    // Ask for a figure that the deck does not print
    let error = ngspice("missing_figure", &loop_gain_deck(&lp), &["crossover", "gain_margin"]).unwrap_err();
    println!("missing figure: {error}");
    assert!(error.contains("no gain_margin"), "{error}");

    // Measure a node that does not exist, for which ngspice prints crossover = 0 and goes on
    let deck = loop_gain_deck(&lp).replace("crossover when vdb(out)", "crossover when vdb(nonode)");
    let error = ngspice_margin("broken_deck", &deck).unwrap_err();
    println!("broken deck: {error}");
    assert!(error.contains("crossover = 0"), "{error}");

    // Garble the phase by reading a gain in its place
    let deck = loop_gain_deck(&lp).replace("find vp(out)", "find vdb(out)");
    let error = ngspice_margin("garbled_phase", &deck).unwrap_err();
    println!("garbled phase: {error}");
    assert!(error.contains("phase ="), "{error}");
}

#[test]
fn pole_ratio_matches_hand_values() {
    // Work 65 degrees by hand: r = cot 65 = 0.46631, p2/(β·GBW) = 1/(r sqrt(1 + r²)) = 1.94358
    for (margin, hand) in [(65.0, 1.94358), (45.0, 0.707107), (30.0, 0.288675)] {
        let ratio = step::pole_ratio_for_margin(margin).unwrap();
        let back = loop_at(BETA, 40e6, ratio, V_PAIR).phase_margin_deg();
        println!("{margin} degrees: ratio {ratio:.6} against {hand}, loop margin {back:.6} degrees");
        assert!((ratio / hand - 1.0).abs() < 5e-6, "{margin}");
        assert!((back - margin).abs() < 1e-9, "{margin}");
    }
}

#[test]
fn required_gbw_sits_at_the_edge_of_the_window() {
    let ratio = step::pole_ratio_for_margin(65.0).unwrap();
    let window = 85e-9;
    let gbw = step::required_gbw(BETA, V_PAIR, ratio, V0, EPSILON, window).unwrap();
    let at = step::settle_time(&design_loop(gbw, 65.0), V0, EPSILON).unwrap();
    let below = step::settle_time(&design_loop(0.99 * gbw, 65.0), V0, EPSILON).unwrap();
    println!("window {window:e} s: GBW {gbw:.5e} Hz settles in {at:.5e} s, 1% less in {below:.5e} s");
    assert!(at <= window, "{at:e} s at the returned GBW");
    assert!(below > window, "{below:e} s at 1% less GBW");

    // Every time scales as 1/GBW with the pole ratio fixed, so GBW = 40 MHz T(40 MHz)/window
    let scaled = 40e6 * step::settle_time(&design_loop(40e6, 65.0), V0, EPSILON).unwrap() / window;
    println!("scaled from 40 MHz: {scaled:.5e} Hz");
    assert!((gbw / scaled - 1.0).abs() < 1e-3);
}

#[test]
fn required_gbw_finds_the_least_on_both_sides_of_its_start() {
    let ratio = step::pole_ratio_for_margin(65.0).unwrap();
    let product = 40e6 * step::settle_time(&design_loop(40e6, 65.0), V0, EPSILON).unwrap();

    // Ask for a long and a short window, whose answers lie far below and far above 1 MHz
    for window in [1e-3, 1e-9] {
        let gbw = step::required_gbw(BETA, V_PAIR, ratio, V0, EPSILON, window);
        println!("window {window:e} s: GBW {gbw:?}, scaled {:.5e} Hz", product / window);
        let gbw = gbw.unwrap();
        assert!((gbw * window / product - 1.0).abs() < 1e-3, "window {window:e} s");
        assert!(step::settle_time(&design_loop(gbw, 65.0), V0, EPSILON).unwrap() <= window);
        assert!(step::settle_time(&design_loop(0.99 * gbw, 65.0), V0, EPSILON).unwrap() > window);
    }
}

#[test]
fn ringing_settles_after_its_last_excursion() {
    let lp = design_loop(40e6, 30.0);
    let fine = step::response(&lp, V0, lp.tau() / 1000.0, 1e-6).unwrap();
    let peaks = error_peaks(&fine, V0);
    for (t, e) in &peaks[..8] {
        println!("30 degrees: error peak {e:.4e} V at {t:.4e} s");
    }

    // Pick ε so that the last excursion is once an undershoot and once an overshoot
    for (name, epsilon, sign) in [("undershoot", 0.25e-3, -1.0), ("overshoot", 0.75e-3, 1.0)] {
        let last = peaks.iter().rposition(|p| p.1.abs() > epsilon).unwrap();
        let (t_peak, e_peak) = peaks[last];
        let t_next = peaks[last + 1].0;
        assert_eq!(e_peak.signum(), sign, "{name}: the last excursion is {e_peak:e} V");
        let first = fine.iter().find(|p| (p.1 - V0).abs() <= epsilon).unwrap().0;

        // Compare with the last sample outside the band of the fine waveform
        let out = fine.iter().rposition(|p| (p.1 - V0).abs() > epsilon).unwrap();
        let model = step::settle_time(&lp, V0, epsilon).unwrap();
        println!(
            "{name} (ε {epsilon:e} V): first entry {first:.4e} s, last excursion {e_peak:.3e} V at {t_peak:.4e} s, \
             settle {model:.5e} s, fine waveform {:.5e} s",
            fine[out].0
        );
        assert!(first < t_peak && t_peak < model && model < t_next, "{name}");
        assert!((model / fine[out].0 - 1.0).abs() < 1e-3, "{name}");
    }

    // Check a loop that does not ring, where the first entry is also the last
    let still = loop_at(BETA, 40e6, 1000.0, V_PAIR);
    let fine = step::response(&still, V0, still.tau() / 1000.0, 400e-9).unwrap();
    let first = fine.iter().find(|p| (p.1 - V0).abs() <= EPSILON).unwrap().0;
    let model = step::settle_time(&still, V0, EPSILON).unwrap();
    println!("no ringing: first entry {first:.5e} s, settle {model:.5e} s");
    assert!((model / first - 1.0).abs() < 1e-3);
}

#[test]
fn ringing_matches_an_ngspice_macro_model() {
    let _turn = ngspice_turn();
    let lp = design_loop(40e6, 30.0);
    let model = step::settle_time(&lp, V0, EPSILON).unwrap();
    let (first, last) = ngspice_settle("ringing_tran", &lp, V0, EPSILON, 3.0 * model).unwrap();
    println!("30 degrees: model {model:.5e} s, ngspice last crossing {last:.5e} s, first {first:.5e} s");
    assert!(
        (model / last - 1.0).abs() < 0.1,
        "model {model:e} s, ngspice {last:e} s"
    );
    assert!(
        first < 0.5 * last,
        "the ringing should cross the band long before it settles"
    );
}

#[test]
fn bad_inputs_fail_clearly() {
    let good = design_loop(40e6, 65.0);
    let edits: [(&str, fn(&mut Loop, f64), &[f64]); 4] = [
        ("beta", |lp, v| lp.beta = v, &[0.0, -0.49, f64::NAN, 1.01]),
        ("GBW", |lp, v| lp.gbw_hz = v, &[0.0, -40e6, f64::INFINITY]),
        ("second pole", |lp, v| lp.p2_hz = v, &[0.0, -1e6, f64::NAN]),
        ("pair range", |lp, v| lp.v_pair = v, &[0.0, -0.1]),
    ];
    for (name, edit, values) in edits {
        for &value in values {
            let mut lp = good;
            edit(&mut lp, value);
            let error = step::settle_time(&lp, V0, EPSILON).unwrap_err();
            println!("{name} {value}: {error}");
            assert!(error.contains(name), "{error}");
        }
    }

    // Accept β just at 1 and ε just inside the step
    let mut unity = good;
    unity.beta = 1.0;
    step::settle_time(&unity, V0, EPSILON).unwrap();
    step::settle_time(&good, V0, V0 * (1.0 - 1e-9)).unwrap();

    // Refuse ε outside 0..V0
    for epsilon in [0.0, -1e-3, V0, 1.0, f64::NAN] {
        let error = step::settle_time(&good, V0, epsilon).unwrap_err();
        println!("ε {epsilon}: {error}");
        assert!(error.contains("between 0 and the step"), "{error}");
    }
    assert!(step::settle_time(&good, -V0, EPSILON).is_err());

    // Refuse margins outside 0..90 degrees
    for margin in [0.0, -5.0, 90.0, 95.0, f64::NAN] {
        let error = step::pole_ratio_for_margin(margin).unwrap_err();
        println!("margin {margin}: {error}");
        assert!(error.contains("no two-pole loop"), "{error}");
    }
    step::pole_ratio_for_margin(89.9).unwrap();

    // Refuse pole ratios and windows that are not positive and finite
    let ratio = step::pole_ratio_for_margin(65.0).unwrap();
    for (p2_ratio, window) in [
        (0.0, 85e-9),
        (-1.0, 85e-9),
        (f64::NAN, 85e-9),
        (ratio, 0.0),
        (ratio, -85e-9),
        (ratio, f64::NAN),
        (ratio, f64::INFINITY),
    ] {
        let error = step::required_gbw(BETA, V_PAIR, p2_ratio, V0, EPSILON, window).unwrap_err();
        println!("ratio {p2_ratio}, window {window}: {error}");
        assert!(error.contains("must be positive and finite"), "{error}");
    }
    for beta in [0.0, -0.49] {
        let error = step::required_gbw(beta, V_PAIR, ratio, V0, EPSILON, 85e-9).unwrap_err();
        assert!(error.contains("beta"), "{error}");
    }
    assert!(step::required_gbw(BETA, 0.0, ratio, V0, EPSILON, 85e-9)
        .unwrap_err()
        .contains("pair range"));
    assert!(step::required_gbw(BETA, V_PAIR, ratio, V0, 1.0, 85e-9)
        .unwrap_err()
        .contains("between 0 and the step"));
}

#[test]
fn windows_beyond_the_search_range_fail() {
    let ratio = step::pole_ratio_for_margin(65.0).unwrap();
    let product = 40e6 * step::settle_time(&design_loop(40e6, 65.0), V0, EPSILON).unwrap();
    let (low, high) = step::GBW_SEARCH_HZ;

    // Ask for windows that need 1% inside and 1% outside each end of the range
    for (name, gbw, meets) in [
        ("top, inside", 0.99 * high, true),
        ("top, outside", 1.01 * high, false),
        ("bottom, inside", 1.01 * low, true),
        ("bottom, outside", 0.99 * low, false),
    ] {
        let window = product / gbw;
        let result = step::required_gbw(BETA, V_PAIR, ratio, V0, EPSILON, window);
        println!("{name}: window {window:.4e} s needs {gbw:.4e} Hz, got {result:?}");
        match (meets, result) {
            (true, Ok(found)) => assert!((found / gbw - 1.0).abs() < 1e-3, "{name}"),
            (false, Err(error)) => assert!(error.contains("GBW"), "{error}"),
            (_, other) => panic!("{name}: {other:?}"),
        }
    }
}
