//! Stage startup bench tests

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};
use suitra::bench;
use suitra::corners::{self, Corner};

const DECK: &str = "benches/startup.sp";
const RUN_US: f64 = 2.4;

/// Figures that every good run must print
const FIGURES: [&str; 11] = [
    "time_us",
    "time_vdd_us",
    "time_vss_us",
    "stuck_vdd",
    "stuck_vss",
    "run_us",
    "residue_vdd_v",
    "residue_vss_v",
    "cm_vdd_mv",
    "cm_vss_mv",
    "ibias_margin_v",
];

/// Residue of the deck's input of +0.3 V by charge balance, C1 = C2 = 28 units, C3 = 1 unit, Vref = 1 V
const IDEAL_V: f64 = (56.0 * 0.3 - 28.0 * 1.0) / 29.0;

/// Error of a period that is far from valid, in mV
const FAR_MV: f64 = 400.0;

/// Behaviour of one start of the stand-in
#[derive(Clone)]
struct Start {
    /// Residue less its final value in each period from the release, in mV, and none in later periods
    errors_mv: Vec<f64>,
    /// Final residue less the ideal one, in mV
    end_mv: f64,
    /// Output common mode against VCM, in mV
    cm_mv: f64,
    /// Whether both outputs stay at their rail for the whole run
    held: bool,
}

impl Start {
    /// A start whose first `periods` periods lie far from the final residue
    fn settling(periods: usize) -> Start {
        Start {
            errors_mv: vec![FAR_MV; periods],
            end_mv: 0.0,
            cm_mv: 0.0,
            held: false,
        }
    }

    /// A start with its own list of errors
    fn with_errors(errors_mv: &[f64]) -> Start {
        Start {
            errors_mv: errors_mv.to_vec(),
            ..Start::settling(0)
        }
    }

    /// A start that never leaves its rail
    fn held() -> Start {
        Start {
            held: true,
            ..Start::settling(0)
        }
    }

    /// Residue of the start as an expression, period by period
    fn residue(&self) -> String {
        let mut error = "0".to_string();
        for (k, mv) in self.errors_mv.iter().enumerate().rev() {
            error = format!("(time < {}n ? {:e} : {error})", 200 * (k + 1), mv * 1e-3);
        }
        format!("(v(ideal) + {:e} + {error})", self.end_mv * 1e-3)
    }
}

/// Behavioural stand-in of mx2_stage with the same ports
#[derive(Clone)]
struct StandIn {
    vdd: Start,
    vss: Start,
    /// Whether an output loses its solution at 2 us, so the transient stops early
    blows_up: bool,
}

impl StandIn {
    fn new(vdd: Start, vss: Start) -> StandIn {
        StandIn {
            vdd,
            vss,
            blows_up: false,
        }
    }

    /// Netlist of the stand-in
    /// It reads its start from a piece of the output net behind 10 ohm, so a start set with uic,
    /// which sets only the named node, reads as a start from VSS.
    fn netlist(&self) -> String {
        let pick = |high: String, low: String| format!("(v(s) > v(vcm) ? {high} : {low})");
        let residue = pick(self.vdd.residue(), self.vss.residue());
        let cm = pick(
            format!("{:e}", self.vdd.cm_mv * 1e-3),
            format!("{:e}", self.vss.cm_mv * 1e-3),
        );
        let held = pick((self.vdd.held as u8).to_string(), (self.vss.held as u8).to_string());
        let blow = if self.blows_up {
            " + (time > 2u ? 1e3*v(op)*v(op) : 0)"
        } else {
            ""
        };
        format!(
            "* behavioural stand-in of mx2_stage for the startup tests\n\
             .subckt mx2_stage vinp vinn voutp voutn d refp refn vcm phi1 phi1e phi2 cal dcal pd ibias vdd vss\n\
             * Open the IBIAS pin to 1 Mohm to VDD while PD is high, and load it with 100 kohm after\n\
             bib vdd ibias i=(v(vdd)-v(ibias))*(1e-6 + 9e-6*min(max(1 - v(pd)/v(vdd), 0), 1))\n\
             rd d vss 1meg\n\
             * Store the held output of the inner piece in the operating point, where time is zero\n\
             rpiece voutp piece 10\n\
             cpiece piece vss 10f\n\
             cs s vss 1n\n\
             bs vss s i=(time <= 0)*(v(piece)-v(s))\n\
             * Form the ideal residue by charge balance and the residue of each start\n\
             bideal ideal vss v=(56*(v(vinp)-v(vinn)) - 28*(v(refp)-v(refn))*(v(vinp) > v(vinn) ? 1 : -1))/29\n\
             bres res vss v={residue}\n\
             * Drive both outputs stiffly, so the bench's load does not change the waveform\n\
             bp op vss v=(time <= 0 || {held} > 0.5) ? v(s) : v(vcm) + {cm} + v(res)/2{blow}\n\
             bn on vss v=(time <= 0 || {held} > 0.5) ? v(s) : v(vcm) + {cm} - v(res)/2\n\
             rp op voutp 1\n\
             rn on voutn 1\n\
             .ends\n"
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
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("startup").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Log of a run that the tests of this file made
fn log_of(name: &str) -> String {
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("startup")
        .join(name)
        .join("run")
        .join("run.log");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

fn tt() -> Corner {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must be set to run the startup tests");
    let all = corners::from_limits(Path::new("signoff/mx2_stage.limits.toml")).unwrap();
    all.into_iter().find(|c| c.name == "tt").unwrap()
}

fn expected() -> Vec<String> {
    FIGURES.iter().map(|f| f.to_string()).collect()
}

/// Run a copy of the deck, changed by `edit`, with the given cells
fn run_deck(
    name: &str,
    edit: &dyn Fn(&str) -> String,
    cells: &[PathBuf],
    dir: &Path,
) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let deck = std::fs::read_to_string(DECK).unwrap();
    let copy = dir.join("startup.sp");
    std::fs::write(&copy, edit(&deck)).unwrap();
    let _turn = Turn::take();
    println!("{name}: running {DECK} at tt");
    let result = bench::run(&copy, &tt(), cells, &dir.join("run"), &expected());
    match &result {
        Ok(figures) => {
            let line: Vec<String> = FIGURES.iter().map(|f| format!("{f} = {}", figures[*f][0])).collect();
            println!("{name}: {}", line.join(", "));
        }
        Err(error) => println!("{name}: {error}"),
    }
    result
}

/// Run a copy of the deck, changed by `edit`, with a stand-in in place of the stage
fn run_edited(
    name: &str,
    stand_in: &StandIn,
    edit: &dyn Fn(&str) -> String,
) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let dir = scratch(name);
    let cell = dir.join("mx2_stage_stand_in.spice");
    std::fs::write(&cell, stand_in.netlist()).unwrap();
    run_deck(name, edit, &[cell, PathBuf::from("views/mx2_loads.spice")], &dir)
}

/// Run the deck unchanged with a stand-in in place of the stage
fn run(name: &str, stand_in: &StandIn) -> Result<BTreeMap<String, Vec<f64>>, String> {
    run_edited(name, stand_in, &|deck| deck.to_string())
}

/// The one value of a figure
fn figure(figures: &BTreeMap<String, Vec<f64>>, name: &str) -> f64 {
    bench::one(figures, name, "startup").unwrap()
}

/// Time from the release to 190 ns of period `period`, in us
fn read_us(period: usize) -> f64 {
    0.2 * period as f64 + 0.19
}

/// Check a start against its first valid period, worked by hand
fn assert_started(figures: &BTreeMap<String, Vec<f64>>, rail: &str, period: usize) {
    let time = figure(figures, &format!("time_{rail}_us"));
    let stuck = figure(figures, &format!("stuck_{rail}"));
    println!(
        "  {rail}: {time} us against {:.2} us by hand (period {period}), stuck flag {stuck}",
        read_us(period)
    );
    assert_eq!(stuck, 0.0, "the {rail} start is flagged stuck");
    assert!(
        (time - read_us(period)).abs() < 1e-6,
        "the {rail} start is valid at {time} us, not {} us",
        read_us(period)
    );
}

/// Check a start that has no valid period before the last
fn assert_stuck(figures: &BTreeMap<String, Vec<f64>>, rail: &str) {
    let time = figure(figures, &format!("time_{rail}_us"));
    let stuck = figure(figures, &format!("stuck_{rail}"));
    println!("  {rail}: {time} us, stuck flag {stuck}");
    assert_eq!(stuck, 1.0, "the {rail} start is not flagged stuck");
    assert_eq!(
        time, RUN_US,
        "the {rail} start gets {time} us instead of the run length"
    );
    assert_eq!(figure(figures, "run_us"), RUN_US);
}

/// Check that the longer time is reported
fn assert_longer(figures: &BTreeMap<String, Vec<f64>>) {
    let (vdd, vss) = (figure(figures, "time_vdd_us"), figure(figures, "time_vss_us"));
    assert_eq!(figure(figures, "time_us"), vdd.max(vss));
}

/// Check that a run printed no figure and gave the deck's reason
fn assert_refused(name: &str, result: Result<BTreeMap<String, Vec<f64>>, String>, reason: &str) {
    let error = result.unwrap_err();
    assert!(!error.contains('\n'), "{error}");
    let log = log_of(name);
    let line = log
        .lines()
        .find(|l| l.contains(reason))
        .unwrap_or_else(|| panic!("{name}: the deck does not say '{reason}'"));
    println!("  {line}");
    for name in ["time_us", "time_vdd_us", "time_vss_us"] {
        assert!(
            !log.lines().any(|l| l.starts_with(&format!("{name} ="))),
            "the log prints {name}"
        );
    }
}

#[test]
fn the_bench_prints_the_figure_of_the_specification_row() {
    let config = std::path::Path::new("signoff/mx2_stage.toml");
    assert_eq!(bench::deck_of(config, "startup").unwrap(), std::path::Path::new(DECK));
    let figures = bench::figures_of(config, "startup").unwrap();
    println!("startup figures judged by the specification: {figures:?}");
    assert_eq!(figures, vec!["time_us".to_string()]);
    assert!(FIGURES.contains(&"time_us"));
}

#[test]
fn known_starts_give_their_hand_times_and_the_longer_one() {
    // Let the VDD start take longer
    let figures = run("vdd_slower", &StandIn::new(Start::settling(5), Start::settling(3))).unwrap();
    assert_started(&figures, "vdd", 5);
    assert_started(&figures, "vss", 3);
    assert_longer(&figures);
    assert_eq!(figure(&figures, "time_us"), figure(&figures, "time_vdd_us"));

    // Compare the residue with the charge balance, (56 x 0.3 V - 28 x 1 V)/29
    for rail in ["vdd", "vss"] {
        let residue = figure(&figures, &format!("residue_{rail}_v"));
        println!("  {rail}: residue {residue} V against {IDEAL_V:.7} V by hand");
        assert!((residue - IDEAL_V).abs() < 1e-6, "{rail}: {residue} V");
        assert!(figure(&figures, &format!("cm_{rail}_mv")).abs() < 1e-3);
    }

    // Let the VSS start take longer
    let figures = run("vss_slower", &StandIn::new(Start::settling(2), Start::settling(7))).unwrap();
    assert_started(&figures, "vdd", 2);
    assert_started(&figures, "vss", 7);
    assert_longer(&figures);
    assert_eq!(figure(&figures, "time_us"), figure(&figures, "time_vss_us"));
}

#[test]
fn a_period_just_inside_or_just_past_half_a_millivolt_decides() {
    // Leave 0.49 mV in period 3, above the final residue from VDD and below it from VSS
    let inside = StandIn::new(
        Start::with_errors(&[FAR_MV, FAR_MV, FAR_MV, 0.49]),
        Start::with_errors(&[FAR_MV, FAR_MV, FAR_MV, -0.49]),
    );
    let figures = run("inside_0p49mv", &inside).unwrap();
    assert_started(&figures, "vdd", 3);
    assert_started(&figures, "vss", 3);

    // Leave 0.51 mV, which makes period 4 the first valid one
    let past = StandIn::new(
        Start::with_errors(&[FAR_MV, FAR_MV, FAR_MV, 0.51]),
        Start::with_errors(&[FAR_MV, FAR_MV, FAR_MV, -0.51]),
    );
    let figures = run("past_0p51mv", &past).unwrap();
    assert_started(&figures, "vdd", 4);
    assert_started(&figures, "vss", 4);
}

#[test]
fn a_valid_period_that_turns_invalid_again_does_not_count() {
    // Enter the band in period 2, leave it in period 4 from VDD and in period 6 from VSS
    let stand_in = StandIn::new(
        Start::with_errors(&[FAR_MV, FAR_MV, 0.1, 0.2, 2.0, -0.3]),
        Start::with_errors(&[FAR_MV, 0.0, 0.0, 0.0, 0.0, 0.0, -0.6]),
    );
    let figures = run("valid_then_invalid", &stand_in).unwrap();
    assert_started(&figures, "vdd", 5);
    assert_started(&figures, "vss", 7);
    assert_longer(&figures);
}

#[test]
fn a_start_held_at_its_rail_is_stuck_for_the_whole_run() {
    // Hold the VDD start at its rail
    let figures = run("held_at_vdd", &StandIn::new(Start::held(), Start::settling(3))).unwrap();
    assert_stuck(&figures, "vdd");
    assert_started(&figures, "vss", 3);
    assert_eq!(figure(&figures, "time_us"), RUN_US);

    // Hold the VSS start at its rail
    let figures = run("held_at_vss", &StandIn::new(Start::settling(3), Start::held())).unwrap();
    assert_started(&figures, "vdd", 3);
    assert_stuck(&figures, "vss");
    assert_eq!(figure(&figures, "time_us"), RUN_US);
}

#[test]
fn a_residue_still_moving_in_the_last_periods_is_stuck() {
    // Step 1 mV up and down in every period but the last
    let moving: Vec<f64> = (0..11).map(|k| if k % 2 == 0 { 1.0 } else { -1.0 }).collect();
    let figures = run(
        "moving_to_the_end",
        &StandIn::new(Start::with_errors(&moving), Start::settling(3)),
    )
    .unwrap();
    assert_stuck(&figures, "vdd");
    assert_started(&figures, "vss", 3);

    // Stop one period earlier, so the last two periods are valid
    let figures = run(
        "moving_to_period_9",
        &StandIn::new(Start::settling(3), Start::with_errors(&moving[..10])),
    )
    .unwrap();
    assert_started(&figures, "vdd", 3);
    assert_started(&figures, "vss", 10);
}

#[test]
fn a_final_state_just_past_its_bands_is_stuck() {
    // End both starts 19 mV and then 21 mV from the ideal residue, and their common modes
    // 190 mV and then 210 mV from VCM
    let away = |end_mv: f64, cm_mv: f64| Start {
        end_mv,
        cm_mv,
        ..Start::settling(3)
    };
    for (name, start, stuck) in [
        ("end_19mv", away(19.0, 0.0), false),
        ("end_21mv", away(21.0, 0.0), true),
        ("end_m21mv", away(-21.0, 0.0), true),
        ("cm_190mv", away(0.0, 190.0), false),
        ("cm_210mv", away(0.0, 210.0), true),
        ("cm_m210mv", away(0.0, -210.0), true),
    ] {
        let figures = run(name, &StandIn::new(start.clone(), start)).unwrap();
        for rail in ["vdd", "vss"] {
            if stuck {
                assert_stuck(&figures, rail);
            } else {
                assert_started(&figures, rail, 3);
            }
        }
    }
}

#[test]
fn two_starts_that_end_apart_give_no_figure() {
    // End the VDD start 0.4 mV and then 0.6 mV above the VSS start
    let near = StandIn::new(
        Start {
            end_mv: 0.4,
            ..Start::settling(3)
        },
        Start::settling(3),
    );
    let figures = run("apart_0p4mv", &near).unwrap();
    assert_started(&figures, "vdd", 3);
    assert_started(&figures, "vss", 3);

    let far = StandIn::new(
        Start {
            end_mv: 0.6,
            ..Start::settling(3)
        },
        Start::settling(3),
    );
    let result = run("apart_0p6mv", &far);
    assert_refused("apart_0p6mv", result, "more than 0.5 mV apart");
}

#[test]
fn an_ibias_source_left_on_gives_no_figure() {
    // Leave one copy's sink on while PD is high, as design review R9 found
    for copy in ["a", "b"] {
        let name = format!("ibias_{copy}_left_on");
        let stand_in = StandIn::new(Start::settling(3), Start::settling(3));
        let source = format!("iib{copy} ibias_{copy} 0 pwl(0 0 0.5n 10u)");
        let edit = |deck: &str| {
            assert!(deck.contains(&source), "the deck's IBIAS source line changed");
            deck.replace(&source, &format!("iib{copy} ibias_{copy} 0 dc 10u"))
        };
        let result = run_edited(&name, &stand_in, &edit);
        let figures = bench::parse_figures(&log_of(&name), &["ibias_margin_v".to_string()], "log").unwrap();
        assert_refused(&name, result, "an IBIAS pin leaves the supply");

        // The open pin sits at 3.3 V - 10 uA x 1 Mohm in the operating point
        let margin = figure(&figures, "ibias_margin_v");
        println!("  IBIAS margin {margin} V against -6.7 V by hand");
        assert!((margin - (-6.7)).abs() < 1e-3, "{margin}");
    }
}

#[test]
fn a_start_set_with_uic_loses_the_vdd_start() {
    // Check that the deck holds the outputs without uic
    let deck = std::fs::read_to_string(DECK).unwrap();
    let bare: Vec<&str> = deck.lines().filter(|l| !l.trim_start().starts_with('*')).collect();
    assert!(bare
        .iter()
        .any(|l| l.starts_with(".ic v(voutp_a)={vdd} v(voutn_a)={vdd}")));
    assert!(!bare
        .iter()
        .any(|l| l.to_ascii_lowercase().split_whitespace().any(|w| w == "uic")));

    // Add uic, so only the named piece of each output net is set and the VDD start reads as VSS
    let stand_in = StandIn::new(Start::settling(5), Start::settling(3));
    let tran = "tran 0.5n 2.4u 0 0.5n";
    let edit = |deck: &str| {
        assert!(deck.contains(tran), "the deck's tran line changed");
        deck.replace(tran, &format!("{tran} uic"))
    };
    let figures = run_edited("with_uic", &stand_in, &edit).unwrap();
    assert_started(&figures, "vdd", 3);
    assert_started(&figures, "vss", 3);
}

#[test]
fn a_run_that_stops_early_gives_no_figure() {
    let stand_in = StandIn {
        blows_up: true,
        ..StandIn::new(Start::settling(3), Start::settling(3))
    };
    let result = run("blows_up", &stand_in);
    assert_refused("blows_up", result, "the transient stopped at");

    // End the run at 2.0 us, as a run that ngspice ends without an error
    let stand_in = StandIn::new(Start::settling(3), Start::settling(3));
    let tran = "tran 0.5n 2.4u 0 0.5n";
    let edit = |deck: &str| {
        assert!(deck.contains(tran), "the deck's tran line changed");
        deck.replace(tran, "tran 0.5n 2.0u 0 0.5n")
    };
    let result = run_edited("short_run", &stand_in, &edit);
    assert!(result.as_ref().is_err_and(|e| e.contains("prints no")), "{result:?}");
    assert_refused("short_run", result, "the transient stopped at");
}

#[test]
fn a_missing_or_garbled_figure_fails() {
    run("reference_log", &StandIn::new(Start::settling(5), Start::settling(3))).unwrap();
    let log = log_of("reference_log");
    let line = log
        .lines()
        .find(|l| l.starts_with("time_us = "))
        .expect("the log prints time_us")
        .to_string();

    // Drop, garble, blank and repeat the longer time
    let value = line.trim_start_matches("time_us = ");
    let cases = [
        ("missing", log.replace(&line, ""), "no time_us"),
        (
            "garbled",
            log.replace(&line, &format!("time_us = {value}x")),
            "is not a number",
        ),
        ("nan", log.replace(&line, "time_us = nan"), "not a finite number"),
        ("empty", log.replace(&line, "time_us = "), "is not a number"),
    ];
    for (run, text, words) in cases {
        let error = bench::parse_figures(&text, &expected(), run).unwrap_err();
        println!("{run}: {error}");
        assert!(error.contains(words) && !error.contains('\n'), "{error}");
    }
    let repeated = log.replace(&line, &format!("{line}\n{line}"));
    let figures = bench::parse_figures(&repeated, &expected(), "repeated").unwrap();
    let error = bench::one(&figures, "time_us", "repeated").unwrap_err();
    println!("repeated: {error}");
    assert!(error.contains("printed 2 times"), "{error}");

    // Drop the deck's print of the times, so the run itself fails
    let print = "print time_vdd_us time_vss_us time_us";
    let edit = |deck: &str| {
        assert!(deck.contains(print), "the deck's print line changed");
        deck.replace(print, "")
    };
    let stand_in = StandIn::new(Start::settling(5), Start::settling(3));
    let error = run_edited("no_print", &stand_in, &edit).unwrap_err();
    assert!(error.contains("prints no time_us"), "{error}");
}

#[test]
fn the_stage_ends_on_the_residue_of_the_charge_balance() {
    // Run the bench on the committed views at tt
    let dir = scratch("stage_tt");
    let cells = bench::views(Path::new("views")).unwrap();
    let figures = run_deck("stage_tt", &|deck| deck.to_string(), &cells, &dir).unwrap();
    for rail in ["vdd", "vss"] {
        assert_eq!(figure(&figures, &format!("stuck_{rail}")), 0.0, "{rail}");
    }
    assert_longer(&figures);

    // Allow 1 mV for the op-amp's finite gain, which takes 0.19 mV at 72 dB with a feedback factor of 29/57
    for rail in ["vdd", "vss"] {
        let residue = figure(&figures, &format!("residue_{rail}_v"));
        println!("  {rail}: residue {residue} V against {IDEAL_V:.7} V by hand");
        assert!((residue - IDEAL_V).abs() < 1e-3, "{rail}: {residue} V");
        assert!(
            residue.abs() < IDEAL_V.abs(),
            "{rail}: {residue} V is not smaller than the ideal"
        );
    }
}
