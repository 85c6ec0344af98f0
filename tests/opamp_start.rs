//! Op-amp start-up bench tests

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};
use suitra::bench;
use suitra::corners::{self, Corner};

const DECK: &str = "benches/opamp_start.sp";
const VCM: f64 = 1.5;
const RUN_NS: f64 = 2400.0;
const PERIOD_NS: f64 = 200.0;
const CM_BAND: f64 = 0.010;
const DIFF_BAND: f64 = 0.005;

/// Mean differential output of the last period above which a copy is latched, in V
const DIFF_BOUND: f64 = 0.050;

/// Points of the deck's grid in one period, and periods in the run
const POINTS: usize = 400;
const PERIODS: usize = 12;

/// Figures that every good run must print
const FIGURES: [&str; 10] = [
    "recover_vdd_ns",
    "recover_vss_ns",
    "recover_ns",
    "stuck_vdd",
    "stuck_vss",
    "run_ns",
    "cm_vdd_mv",
    "cm_vss_mv",
    "diff_vdd_mv",
    "diff_vss_mv",
];

/// Least time that a test model never reaches, in ns
const NEVER_NS: f64 = 1e9;

/// Rail at which a copy of the bench starts
#[derive(Clone, Copy)]
enum Rail {
    Vdd,
    Vss,
}

impl Rail {
    fn name(self) -> &'static str {
        match self {
            Rail::Vdd => "vdd",
            Rail::Vss => "vss",
        }
    }
}

/// Behaviour of a macro-model of mx2_opamp
#[derive(Clone, Copy)]
struct Model {
    /// Time at which a copy that starts at VDD leaves its rail, in ns
    start_vdd_ns: f64,
    /// Time at which a copy that starts at VSS leaves its rail, in ns
    start_vss_ns: f64,
    tau_vdd_ns: f64,
    tau_vss_ns: f64,
    /// Final output common mode against VCM, in V
    cm_final: f64,
    /// Differential output of the copy that starts at VDD, and of the one at VSS, held from the start, in V
    diff_vdd: f64,
    diff_vss: f64,
    /// Common-mode ripple from the start, in V, which falls by 3 each period and peaks near mid-period
    ripple: f64,
    /// Late step of the common mode, in V
    cm_step: f64,
    /// Late step of the differential output, in V
    diff_step: f64,
    /// Time of the late steps, which take 1 ns, in ns
    step_ns: f64,
    /// Whether an output jumps to 1e40 V at 2 us, so the transient stops early
    blows_up: bool,
}

impl Model {
    /// Exponential relaxation from both rails from 200 ns on
    fn relaxing(tau_vdd_ns: f64, tau_vss_ns: f64) -> Model {
        Model {
            start_vdd_ns: 200.0,
            start_vss_ns: 200.0,
            tau_vdd_ns,
            tau_vss_ns,
            cm_final: 0.0,
            diff_vdd: 0.0,
            diff_vss: 0.0,
            ripple: 0.0,
            cm_step: 0.0,
            diff_step: 0.0,
            step_ns: 1200.0,
            blows_up: false,
        }
    }

    /// Netlist of the macro-model
    fn netlist(&self) -> String {
        let starts_high = "(v(s) > v(vcm))";
        let start = format!("({starts_high} ? {}n : {}n)", self.start_vdd_ns, self.start_vss_ns);
        let tau = format!("({starts_high} ? {}n : {}n)", self.tau_vdd_ns, self.tau_vss_ns);
        let diff = format!("({starts_high} ? {} : {})", self.diff_vdd / 2.0, self.diff_vss / 2.0);
        let ramp = format!("min(max((time-{}n)/1n, 0), 1)", self.step_ns);
        let since = format!("(time-{start})");
        let ripple = format!(
            "{}*u({since})*exp(-{since}*{}/{PERIOD_NS}n)*sin({PI}*{since}/{PERIOD_NS}n)*sin({PI}*{since}/{PERIOD_NS}n)",
            self.ripple,
            3f64.ln()
        );
        let blow = if self.blows_up { " + u(time-2u)*1e40" } else { "" };
        let (cm, half) = (self.cm_step, self.diff_step / 2.0);
        format!(
            "* macro-model of mx2_opamp for the opamp_start tests\n\
             .subckt mx2_opamp inp inn outp outn vcm phi1 phi2 pd ibias vdd vss\n\
             rbias ibias vdd 10k\n\
             * Store the held output in the operating point, where time is zero\n\
             cs s vss 1n\n\
             bs vss s i=(time <= 0)*(v(outp)-v(s))\n\
             * Relax from it toward the final common mode from the start time on\n\
             cm m vss 1n\n\
             bm vss m i=(time <= 0)*(v(outp)-v(m)) + u(time-{start})*1n*(v(vcm)+{final}-v(m))/{tau}\n\
             * Drive both outputs stiffly, so the bench's load does not change the waveform, and keep them\n\
             * within the supply, because an output past a rail forward-biases the network's switch junctions\n\
             bp op vss v=min(max(v(m) + ({cm} + {half})*{ramp} + {ripple} + {diff}, v(vss)), v(vdd)){blow}\n\
             bn on vss v=min(max(v(m) + ({cm} - {half})*{ramp} + {ripple} - {diff}, v(vss)), v(vdd))\n\
             rp op outp 1\n\
             rn on outn 1\n\
             .ends\n",
            final = self.cm_final,
        )
    }

    /// Common mode against VCM and differential output of one copy at t_ns, from the model's own equations
    fn outputs(&self, rail: Rail, vdd: f64, t_ns: f64) -> (f64, f64) {
        let (held, start, tau, diff) = match rail {
            Rail::Vdd => (vdd, self.start_vdd_ns, self.tau_vdd_ns, self.diff_vdd),
            Rail::Vss => (0.0, self.start_vss_ns, self.tau_vss_ns, self.diff_vss),
        };
        let target = VCM + self.cm_final;
        let m = if t_ns <= start {
            held
        } else {
            target + (held - target) * (-(t_ns - start) / tau).exp()
        };
        let ramp = ((t_ns - self.step_ns) / 1.0).clamp(0.0, 1.0);
        let since = t_ns - start;
        let ripple = if since >= 0.0 {
            self.ripple * (-since * 3f64.ln() / PERIOD_NS).exp() * (PI * since / PERIOD_NS).sin().powi(2)
        } else {
            0.0
        };
        (m + self.cm_step * ramp + ripple - VCM, self.diff_step * ramp + diff)
    }
}

/// Recovery of one copy as the deck reads it, worked out from the model's own equations
struct Reading {
    time_ns: f64,
    stuck: bool,
    /// Last point of the grid that lies outside a band, the reading that jumps by a period
    last_outside_ns: f64,
}

/// Read a copy by the deck's rule, placing each period's peak at the latest point within `tie` of it
fn read_by_rule(model: &Model, rail: Rail, vdd: f64, tie: f64) -> Reading {
    let time = |i: usize| i as f64 * PERIOD_NS / POINTS as f64;
    let samples: Vec<(f64, f64)> = (0..PERIODS * POINTS)
        .map(|i| model.outputs(rail, vdd, time(i)))
        .collect();
    let last = (PERIODS - 1) * POINTS;

    // Take each period's peak error against the last period, in units of the bands
    let mut peaks = Vec::new();
    let mut last_outside_ns: f64 = 0.0;
    for k in 0..PERIODS - 1 {
        let errors: Vec<f64> = (0..POINTS)
            .map(|j| {
                let (cm, diff) = samples[k * POINTS + j];
                let (cm_end, diff_end) = samples[last + j];
                ((cm - cm_end).abs() / CM_BAND).max((diff - diff_end).abs() / DIFF_BAND)
            })
            .collect();
        let peak = errors.iter().cloned().fold(0.0, f64::max);
        let at = (0..POINTS)
            .filter(|&j| errors[j] >= peak - tie)
            .map(|j| time(k * POINTS + j))
            .fold(0.0, f64::max);
        for (j, e) in errors.iter().enumerate() {
            if *e > 1.0 {
                last_outside_ns = last_outside_ns.max(time(k * POINTS + j));
            }
        }
        peaks.push((peak, at));
    }

    // Interpolate the logarithm of the peak from the last period outside a band to the next
    let time_ns = match peaks.iter().rposition(|(peak, _)| *peak > 1.0) {
        None => 0.0,
        Some(k) => {
            let (peak, at) = peaks[k];
            let (next, next_at) = peaks.get(k + 1).copied().unwrap_or((0.0, time(PERIODS * POINTS - 1)));
            let next = next.max(0.001);
            at + (next_at - at) * peak.ln() / (peak.ln() - next.ln())
        }
    };
    let mean = |pick: fn(&(f64, f64)) -> f64| samples[last..].iter().map(pick).sum::<f64>() / POINTS as f64;
    let (cm, diff) = (mean(|s| s.0), mean(|s| s.1));
    Reading {
        time_ns,
        stuck: cm.abs() > 0.2 || diff.abs() > DIFF_BOUND || time_ns >= RUN_NS - 1000.0,
        last_outside_ns,
    }
}

/// Place to run ngspice, so that the tests of this file start at most two runs at once
struct Turns {
    running: Mutex<usize>,
    freed: Condvar,
}

static TURNS: Turns = Turns {
    running: Mutex::new(0),
    freed: Condvar::new(),
};

struct Turn;

impl Turn {
    fn take() -> Turn {
        let mut running = TURNS.running.lock().unwrap_or_else(|p| p.into_inner());
        while *running >= 2 {
            running = TURNS.freed.wait(running).unwrap_or_else(|p| p.into_inner());
        }
        *running += 1;
        Turn
    }
}

impl Drop for Turn {
    fn drop(&mut self) {
        let mut running = TURNS.running.lock().unwrap_or_else(|p| p.into_inner());
        *running -= 1;
        TURNS.freed.notify_one();
    }
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("opamp_start")
        .join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn tt() -> Corner {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must be set to run the opamp_start tests");
    let all = corners::from_limits(Path::new("signoff/mx2_stage.limits.toml")).unwrap();
    all.into_iter().find(|c| c.name == "tt").unwrap()
}

fn expected() -> Vec<String> {
    FIGURES.iter().map(|f| f.to_string()).collect()
}

/// Run the deck unchanged with a macro-model in place of the op-amp
fn run(name: &str, model: &Model) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let dir = scratch(name);
    let cell = dir.join("mx2_opamp_macro.spice");
    std::fs::write(&cell, model.netlist()).unwrap();
    let _turn = Turn::take();
    println!("{name}: running {DECK} at tt");
    let cells = [cell, PathBuf::from("views/mx2_loads.spice")];
    let result = bench::run(Path::new(DECK), &tt(), &cells, &dir.join("run"), &expected());
    match &result {
        Ok(figures) => {
            let line: Vec<String> = FIGURES.iter().map(|f| format!("{f} = {}", figures[*f][0])).collect();
            println!("{name}: {}", line.join(", "));
        }
        Err(error) => println!("{name}: {error}"),
    }
    result
}

/// The one value of a figure
fn figure(figures: &BTreeMap<String, Vec<f64>>, name: &str) -> f64 {
    let values = &figures[name];
    assert_eq!(values.len(), 1, "{name} is printed {} times", values.len());
    values[0]
}

/// Time at which an exponential relaxation over `distance` volts comes within `band` of its end
fn crossing_ns(start_ns: f64, tau_ns: f64, distance: f64, band: f64) -> f64 {
    start_ns + tau_ns * (distance / band).ln()
}

/// Check a recovered copy against the time computed by hand, within the 0.5 ns grid and the 1 ns step
fn assert_recovered(figures: &BTreeMap<String, Vec<f64>>, rail: Rail, hand_ns: f64) {
    let rail = rail.name();
    let time = figure(figures, &format!("recover_{rail}_ns"));
    let stuck = figure(figures, &format!("stuck_{rail}"));
    println!("  {rail}: {time} ns against {hand_ns:.2} ns by hand, stuck flag {stuck}");
    assert_eq!(stuck, 0.0, "the {rail} copy is flagged stuck");
    assert!(
        (time - hand_ns).abs() < 1.5,
        "the {rail} copy recovers at {time} ns, not {hand_ns:.2} ns"
    );
}

/// Check a recovered copy against the deck's rule applied to the model's equations
///
/// Where a period's peak is flat, the deck takes its latest point within 0.001 of the band. The
/// equations are read with the peak's own point and with every point within 0.01, and the deck's
/// figure must lie between the two readings.
fn assert_read_by_rule(figures: &BTreeMap<String, Vec<f64>>, model: &Model, rail: Rail, vdd: f64) -> f64 {
    let sharp = read_by_rule(model, rail, vdd, 0.0);
    let flat = read_by_rule(model, rail, vdd, 0.01);
    let (low, high) = (sharp.time_ns.min(flat.time_ns), sharp.time_ns.max(flat.time_ns));
    let name = rail.name();
    let time = figure(figures, &format!("recover_{name}_ns"));
    let stuck = figure(figures, &format!("stuck_{name}"));
    println!("  {name}: {time} ns against {low:.2} to {high:.2} ns by the rule, stuck flag {stuck}");
    assert!(!sharp.stuck && !flat.stuck, "the rule reads the {name} copy as stuck");
    assert_eq!(stuck, 0.0, "the {name} copy is flagged stuck");
    assert!(
        time > low - 1.5 && time < high + 1.5,
        "the {name} copy recovers at {time} ns, not within {low:.2} to {high:.2} ns"
    );
    time
}

/// Check a copy that has not recovered within the run
fn assert_stuck(figures: &BTreeMap<String, Vec<f64>>, rail: Rail) {
    let rail = rail.name();
    let time = figure(figures, &format!("recover_{rail}_ns"));
    let stuck = figure(figures, &format!("stuck_{rail}"));
    println!("  {rail}: {time} ns, stuck flag {stuck}");
    assert_eq!(stuck, 1.0, "the {rail} copy is not flagged stuck");
    assert_eq!(time, RUN_NS, "the {rail} copy gets {time} ns instead of the run length");
    assert_eq!(figure(figures, "run_ns"), RUN_NS);
}

#[test]
fn known_exponentials_give_their_hand_times_and_the_longer_one() {
    let vdd = tt().vdd;

    // Let the VDD copy relax slower
    let model = Model::relaxing(100.0, 60.0);
    let figures = run("vdd_slower", &model).unwrap();
    assert_recovered(&figures, Rail::Vdd, crossing_ns(200.0, 100.0, vdd - VCM, CM_BAND));
    assert_recovered(&figures, Rail::Vss, crossing_ns(200.0, 60.0, VCM, CM_BAND));
    assert_eq!(figure(&figures, "recover_ns"), figure(&figures, "recover_vdd_ns"));
    assert!(figure(&figures, "recover_vdd_ns") > figure(&figures, "recover_vss_ns") + 100.0);

    // Check that the rule reads an exponential exactly
    let rule = read_by_rule(&model, Rail::Vdd, vdd, 0.001).time_ns;
    println!("  the rule reads {rule:.2} ns from the equations");
    assert!((rule - crossing_ns(200.0, 100.0, vdd - VCM, CM_BAND)).abs() < 0.01);

    // Let the VSS copy relax slower
    let figures = run("vss_slower", &Model::relaxing(60.0, 100.0)).unwrap();
    assert_recovered(&figures, Rail::Vdd, crossing_ns(200.0, 60.0, vdd - VCM, CM_BAND));
    assert_recovered(&figures, Rail::Vss, crossing_ns(200.0, 100.0, VCM, CM_BAND));
    assert_eq!(figure(&figures, "recover_ns"), figure(&figures, "recover_vss_ns"));
    assert!(figure(&figures, "recover_vss_ns") > figure(&figures, "recover_vdd_ns") + 100.0);
}

#[test]
fn a_copy_that_never_leaves_its_rail_is_stuck_for_the_whole_run() {
    let vdd = tt().vdd;

    // Hold the VDD copy at its rail
    let model = Model {
        start_vdd_ns: NEVER_NS,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("stuck_at_vdd", &model).unwrap();
    assert_stuck(&figures, Rail::Vdd);
    assert_recovered(&figures, Rail::Vss, crossing_ns(200.0, 60.0, VCM, CM_BAND));
    assert_eq!(figure(&figures, "recover_ns"), RUN_NS);

    // Hold the VSS copy at its rail
    let model = Model {
        start_vss_ns: NEVER_NS,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("stuck_at_vss", &model).unwrap();
    assert_recovered(&figures, Rail::Vdd, crossing_ns(200.0, 60.0, vdd - VCM, CM_BAND));
    assert_stuck(&figures, Rail::Vss);
    assert_eq!(figure(&figures, "recover_ns"), RUN_NS);
}

#[test]
fn a_copy_latched_apart_is_stuck() {
    let vdd = tt().vdd;

    // Latch the VDD copy with OUTP at VDD and OUTN at VSS, so its common mode ends 150 mV from VCM
    let latched = Model {
        cm_final: vdd / 2.0 - VCM,
        diff_vdd: vdd,
        diff_vss: vdd,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("latched_apart", &latched).unwrap();
    println!("  final common mode {} mV", figure(&figures, "cm_vdd_mv"));
    assert!(figure(&figures, "cm_vdd_mv").abs() < 200.0);
    assert_stuck(&figures, Rail::Vdd);
    assert_stuck(&figures, Rail::Vss);

    // Latch one copy at a time the other way round
    for (name, diff_vdd, diff_vss) in [("latched_vdd_copy", -vdd, 0.0), ("latched_vss_copy", 0.0, -vdd)] {
        let model = Model {
            diff_vdd,
            diff_vss,
            ..Model::relaxing(60.0, 60.0)
        };
        let figures = run(name, &model).unwrap();
        assert_one_copy_stuck(&figures, if diff_vdd != 0.0 { Rail::Vdd } else { Rail::Vss }, vdd);
    }
}

/// One copy stuck and the other recovered as the relaxing model of 200 ns and 60 ns gives
fn assert_one_copy_stuck(figures: &BTreeMap<String, Vec<f64>>, stuck: Rail, vdd: f64) {
    match stuck {
        Rail::Vdd => {
            assert_stuck(figures, Rail::Vdd);
            assert_recovered(figures, Rail::Vss, crossing_ns(200.0, 60.0, VCM, CM_BAND));
        }
        Rail::Vss => {
            assert_recovered(figures, Rail::Vdd, crossing_ns(200.0, 60.0, vdd - VCM, CM_BAND));
            assert_stuck(figures, Rail::Vss);
        }
    }
    assert_eq!(figure(figures, "recover_ns"), RUN_NS);
}

#[test]
fn a_final_differential_output_just_past_50_mv_is_stuck() {
    let vdd = tt().vdd;

    // End 51 mV apart on the VDD copy and 49 mV on the VSS copy, then the other way round, in both senses
    for (name, diff_vdd, diff_vss) in [("diff_51_49", 0.051, 0.049), ("diff_49_51", -0.049, -0.051)] {
        let model = Model {
            diff_vdd,
            diff_vss,
            ..Model::relaxing(60.0, 60.0)
        };
        let figures = run(name, &model).unwrap();
        println!(
            "  mean differential outputs {} and {} mV",
            figure(&figures, "diff_vdd_mv"),
            figure(&figures, "diff_vss_mv")
        );
        assert!((figure(&figures, "diff_vdd_mv") - diff_vdd * 1e3).abs() < 0.1);
        assert!((figure(&figures, "diff_vss_mv") - diff_vss * 1e3).abs() < 0.1);
        let stuck = if diff_vdd.abs() > DIFF_BOUND {
            Rail::Vdd
        } else {
            Rail::Vss
        };
        assert_one_copy_stuck(&figures, stuck, vdd);
    }
}

#[test]
fn a_common_mode_step_just_past_its_band_delays_the_recovery() {
    let vdd = tt().vdd;

    // Step the settled common mode by 11 mV at 1.2 us, up and down
    for (name, step) in [("cm_up_11mv", 0.011), ("cm_down_11mv", -0.011)] {
        let model = Model {
            cm_step: step,
            ..Model::relaxing(60.0, 60.0)
        };
        let figures = run(name, &model).unwrap();
        for rail in [Rail::Vdd, Rail::Vss] {
            let time = assert_read_by_rule(&figures, &model, rail, vdd);
            assert!(time > 1198.5, "the held error before 1.2 us reads as over at {time} ns");
        }
    }

    // Step it by 9 mV, which leaves the bands about the end value before 1 us
    let model = Model {
        cm_step: 0.009,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("cm_up_9mv", &model).unwrap();
    for rail in [Rail::Vdd, Rail::Vss] {
        let time = assert_read_by_rule(&figures, &model, rail, vdd);
        assert!(time < 1000.0, "a step inside the band delays the recovery to {time} ns");
    }
}

#[test]
fn a_differential_step_just_past_its_band_delays_the_recovery() {
    let vdd = tt().vdd;

    // Step the differential output by 6 mV at 1.2 us
    let model = Model {
        diff_step: 0.006,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("diff_6mv", &model).unwrap();
    for rail in [Rail::Vdd, Rail::Vss] {
        let time = assert_read_by_rule(&figures, &model, rail, vdd);
        assert!(time > 1198.5, "the held error before 1.2 us reads as over at {time} ns");
    }

    // Step it by 4 mV, which lies inside its band
    let model = Model {
        diff_step: 0.004,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("diff_4mv", &model).unwrap();
    assert!(DIFF_BAND > 0.004);
    for rail in [Rail::Vdd, Rail::Vss] {
        let time = assert_read_by_rule(&figures, &model, rail, vdd);
        assert!(time < 1000.0, "a step inside the band delays the recovery to {time} ns");
    }
}

#[test]
fn a_ripple_peak_passing_its_band_moves_the_time_smoothly() {
    let vdd = tt().vdd;

    // Let the ripple of the period from 600 ns to 800 ns peak at 1.02 and at 0.98 of the band
    let peak_over_ripple = (-0.4453 * 3f64.ln()).exp() * (PI * 0.4453).sin().powi(2) / 9.0;
    let mut times = Vec::new();
    let mut jumps = Vec::new();
    for (name, peak) in [("ripple_102", 1.02), ("ripple_098", 0.98)] {
        let model = Model {
            ripple: peak * CM_BAND / peak_over_ripple,
            ..Model::relaxing(10.0, 10.0)
        };
        let figures = run(name, &model).unwrap();
        let mut both = Vec::new();
        for rail in [Rail::Vdd, Rail::Vss] {
            both.push(assert_read_by_rule(&figures, &model, rail, vdd));
        }
        times.push(both);
        jumps.push(read_by_rule(&model, Rail::Vdd, vdd, 0.001).last_outside_ns);
    }

    // Compare the two readings, and the last point outside a band that an earlier form of the bench gave
    for rail in 0..2 {
        let moved = (times[0][rail] - times[1][rail]).abs();
        println!("  copy {rail}: the time moves by {moved:.1} ns");
        assert!(moved < 10.0, "the time moves by {moved:.1} ns");
    }
    println!(
        "  the last point outside a band moves from {} ns to {} ns",
        jumps[0], jumps[1]
    );
    assert!(jumps[0] - jumps[1] > 100.0);
}

#[test]
fn a_final_common_mode_just_past_200_mv_from_vcm_is_stuck() {
    let vdd = tt().vdd;

    // Settle 210 mV above and below VCM
    for (name, offset) in [("cm_210mv_high", 0.21), ("cm_210mv_low", -0.21)] {
        let model = Model {
            cm_final: offset,
            ..Model::relaxing(60.0, 60.0)
        };
        let figures = run(name, &model).unwrap();
        assert_stuck(&figures, Rail::Vdd);
        assert_stuck(&figures, Rail::Vss);
        assert_eq!(figure(&figures, "recover_ns"), RUN_NS);
    }

    // Settle 190 mV above VCM
    let model = Model {
        cm_final: 0.19,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("cm_190mv_high", &model).unwrap();
    assert_recovered(&figures, Rail::Vdd, crossing_ns(200.0, 60.0, vdd - VCM - 0.19, CM_BAND));
    assert_recovered(&figures, Rail::Vss, crossing_ns(200.0, 60.0, VCM + 0.19, CM_BAND));
}

#[test]
fn a_copy_that_leaves_a_band_in_the_last_microsecond_is_stuck() {
    let vdd = tt().vdd;

    // Step the common mode at 1.35 us, before the last 1 us of the run
    let model = Model {
        cm_step: 0.011,
        step_ns: 1350.0,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("step_at_1350ns", &model).unwrap();
    for rail in [Rail::Vdd, Rail::Vss] {
        let time = assert_read_by_rule(&figures, &model, rail, vdd);
        assert!(
            time > 1348.5 && time < RUN_NS - 1000.0,
            "the copy recovers at {time} ns"
        );
    }

    // Step it at 1.45 us, within the last 1 us
    let model = Model {
        step_ns: 1450.0,
        ..model
    };
    let figures = run("step_at_1450ns", &model).unwrap();
    assert_stuck(&figures, Rail::Vdd);
    assert_stuck(&figures, Rail::Vss);
}

#[test]
fn a_run_that_stops_early_prints_no_figure() {
    let model = Model {
        blows_up: true,
        ..Model::relaxing(60.0, 60.0)
    };
    let error = run("blows_up", &model).unwrap_err();
    assert!(!error.contains('\n'), "{error}");

    // Check that the deck itself refused to print
    let log = std::fs::read_to_string(scratch_log("blows_up")).unwrap();
    assert!(
        log.contains("Error: opamp_start: the transient stopped at"),
        "the deck does not say that the run stopped early"
    );
    for name in FIGURES {
        assert!(
            !log.lines().any(|l| l.starts_with(&format!("{name} ="))),
            "the log prints {name}"
        );
    }
}

/// Log of a run that the tests of this file made
fn scratch_log(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("opamp_start")
        .join(name)
        .join("run")
        .join("run.log")
}

#[test]
fn a_missing_or_garbled_figure_fails() {
    run("reference_log", &Model::relaxing(100.0, 60.0)).unwrap();
    let log = std::fs::read_to_string(scratch_log("reference_log")).unwrap();

    // Drop, garble and blank the longer time and the differential output of the VDD copy
    for name in ["recover_ns", "diff_vdd_mv"] {
        let line = log
            .lines()
            .find(|l| l.starts_with(&format!("{name} = ")))
            .unwrap_or_else(|| panic!("the log prints {name}"))
            .to_string();
        let value = line.trim_start_matches(&format!("{name} = ")).to_string();
        let missing = log.replace(&line, "");
        let garbled = log.replace(&line, &format!("{name} = {value}x"));
        let nan = log.replace(&line, &format!("{name} = nan"));
        for (run, text, words) in [
            ("missing", missing, format!("no {name}")),
            ("garbled", garbled, "is not a number".to_string()),
            ("nan", nan, "not a finite number".to_string()),
        ] {
            let error = bench::parse_figures(&text, &expected(), run).unwrap_err();
            println!("{run} {name}: {error}");
            assert!(error.contains(&words) && !error.contains('\n'), "{error}");
        }
    }
}
