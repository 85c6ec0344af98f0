//! Op-amp start-up bench tests

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};
use suitra::bench;
use suitra::corners::{self, Corner};

const DECK: &str = "benches/opamp_start.sp";
const VCM: f64 = 1.5;
const RUN_NS: f64 = 5000.0;
const CM_BAND: f64 = 0.010;
const DIFF_BAND: f64 = 0.005;

/// Figures that every good run must print
const FIGURES: [&str; 6] = [
    "recover_vdd_ns",
    "recover_vss_ns",
    "recover_ns",
    "stuck_vdd",
    "stuck_vss",
    "run_ns",
];

/// Least time that a test model never reaches, in ns
const NEVER_NS: f64 = 1e9;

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
            cm_step: 0.0,
            diff_step: 0.0,
            step_ns: 2000.0,
            blows_up: false,
        }
    }

    /// Netlist of the macro-model
    fn netlist(&self) -> String {
        let starts_high = "(v(s) > v(vcm))";
        let start = format!("({starts_high} ? {}n : {}n)", self.start_vdd_ns, self.start_vss_ns);
        let tau = format!("({starts_high} ? {}n : {}n)", self.tau_vdd_ns, self.tau_vss_ns);
        let ramp = format!("min(max((time-{}n)/1n, 0), 1)", self.step_ns);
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
             * Drive both outputs stiffly, so the bench's load does not change the waveform\n\
             bp op vss v=v(m) + ({cm} + {half})*{ramp}{blow}\n\
             bn on vss v=v(m) + ({cm} - {half})*{ramp}\n\
             rp op outp 1\n\
             rn on outn 1\n\
             .ends\n",
            final = self.cm_final,
        )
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
fn assert_recovered(figures: &BTreeMap<String, Vec<f64>>, rail: &str, hand_ns: f64) {
    let time = figure(figures, &format!("recover_{rail}_ns"));
    let stuck = figure(figures, &format!("stuck_{rail}"));
    println!("  {rail}: {time} ns against {hand_ns:.2} ns by hand, stuck flag {stuck}");
    assert_eq!(stuck, 0.0, "the {rail} copy is flagged stuck");
    assert!(
        (time - hand_ns).abs() < 1.5,
        "the {rail} copy recovers at {time} ns, not {hand_ns:.2} ns"
    );
}

/// Check a copy that has not recovered within the run
fn assert_stuck(figures: &BTreeMap<String, Vec<f64>>, rail: &str) {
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
    let figures = run("vdd_slower", &Model::relaxing(100.0, 60.0)).unwrap();
    assert_recovered(&figures, "vdd", crossing_ns(200.0, 100.0, vdd - VCM, CM_BAND));
    assert_recovered(&figures, "vss", crossing_ns(200.0, 60.0, VCM, CM_BAND));
    assert_eq!(figure(&figures, "recover_ns"), figure(&figures, "recover_vdd_ns"));
    assert!(figure(&figures, "recover_vdd_ns") > figure(&figures, "recover_vss_ns") + 100.0);

    // Let the VSS copy relax slower
    let figures = run("vss_slower", &Model::relaxing(60.0, 100.0)).unwrap();
    assert_recovered(&figures, "vdd", crossing_ns(200.0, 60.0, vdd - VCM, CM_BAND));
    assert_recovered(&figures, "vss", crossing_ns(200.0, 100.0, VCM, CM_BAND));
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
    assert_stuck(&figures, "vdd");
    assert_recovered(&figures, "vss", crossing_ns(200.0, 60.0, VCM, CM_BAND));
    assert_eq!(figure(&figures, "recover_ns"), RUN_NS);

    // Hold the VSS copy at its rail
    let model = Model {
        start_vss_ns: NEVER_NS,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("stuck_at_vss", &model).unwrap();
    assert_recovered(&figures, "vdd", crossing_ns(200.0, 60.0, vdd - VCM, CM_BAND));
    assert_stuck(&figures, "vss");
    assert_eq!(figure(&figures, "recover_ns"), RUN_NS);
}

#[test]
fn a_common_mode_step_just_past_its_band_delays_the_recovery() {
    let vdd = tt().vdd;

    // Step the settled common mode by 11 mV at 2 us, up and down
    for (name, step) in [("cm_up_11mv", 0.011), ("cm_down_11mv", -0.011)] {
        let model = Model {
            cm_step: step,
            ..Model::relaxing(60.0, 60.0)
        };
        let figures = run(name, &model).unwrap();
        assert_recovered(&figures, "vdd", 2000.0);
        assert_recovered(&figures, "vss", 2000.0);
    }

    // Step it by 9 mV, which leaves the bands about the end value at the exponentials
    let model = Model {
        cm_step: 0.009,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("cm_up_9mv", &model).unwrap();
    assert_recovered(&figures, "vdd", crossing_ns(200.0, 60.0, vdd - VCM, CM_BAND + 0.009));
    assert_recovered(&figures, "vss", crossing_ns(200.0, 60.0, VCM, CM_BAND - 0.009));
}

#[test]
fn a_differential_step_just_past_its_band_delays_the_recovery() {
    let vdd = tt().vdd;

    // Step the differential output by 6 mV at 2 us
    let model = Model {
        diff_step: 0.006,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("diff_6mv", &model).unwrap();
    assert_recovered(&figures, "vdd", 2000.0);
    assert_recovered(&figures, "vss", 2000.0);

    // Step it by 4 mV, which the common mode alone decides
    let model = Model {
        diff_step: 0.004,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("diff_4mv", &model).unwrap();
    assert!(DIFF_BAND > 0.004);
    assert_recovered(&figures, "vdd", crossing_ns(200.0, 60.0, vdd - VCM, CM_BAND));
    assert_recovered(&figures, "vss", crossing_ns(200.0, 60.0, VCM, CM_BAND));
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
        assert_stuck(&figures, "vdd");
        assert_stuck(&figures, "vss");
        assert_eq!(figure(&figures, "recover_ns"), RUN_NS);
    }

    // Settle 190 mV above VCM
    let model = Model {
        cm_final: 0.19,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("cm_190mv_high", &model).unwrap();
    assert_recovered(&figures, "vdd", crossing_ns(200.0, 60.0, vdd - VCM - 0.19, CM_BAND));
    assert_recovered(&figures, "vss", crossing_ns(200.0, 60.0, VCM + 0.19, CM_BAND));
}

#[test]
fn a_copy_that_leaves_a_band_in_the_last_microsecond_is_stuck() {
    // Step the common mode at 3.95 us, before the last 1 us of the run
    let model = Model {
        cm_step: 0.011,
        step_ns: 3950.0,
        ..Model::relaxing(60.0, 60.0)
    };
    let figures = run("step_at_3950ns", &model).unwrap();
    assert_recovered(&figures, "vdd", 3950.0);
    assert_recovered(&figures, "vss", 3950.0);

    // Step it at 4.05 us, within the last 1 us
    let model = Model {
        step_ns: 4050.0,
        ..model
    };
    let figures = run("step_at_4050ns", &model).unwrap();
    assert_stuck(&figures, "vdd");
    assert_stuck(&figures, "vss");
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
        log.contains("opamp_start: the transient stopped at"),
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
    let line = log
        .lines()
        .find(|l| l.starts_with("recover_ns = "))
        .expect("the log prints recover_ns")
        .to_string();

    // Drop, garble and blank the longer time
    let value = line.trim_start_matches("recover_ns = ");
    let missing = log.replace(&line, "");
    let garbled = log.replace(&line, &format!("recover_ns = {value}x"));
    let nan = log.replace(&line, "recover_ns = nan");
    for (run, text, words) in [
        ("missing", missing, "no recover_ns"),
        ("garbled", garbled, "is not a number"),
        ("nan", nan, "not a finite number"),
    ] {
        let error = bench::parse_figures(&text, &expected(), run).unwrap_err();
        println!("{run}: {error}");
        assert!(error.contains(words) && !error.contains('\n'), "{error}");
    }
}
