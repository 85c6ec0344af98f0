//! Noise bench tests

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::ops::{Add, Div, Mul, Sub};
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};
use suitra::bench;
use suitra::corners::{self, Corner};
use suitra::sizing::kit_facts;

const DECK: &str = "benches/noise.sp";
const DEVICES_DECK: &str = "tests/cases/noise_devices.sp";
const LOADS_VIEW: &str = "views/mx2_loads.spice";
const TERMS: [&str; 4] = ["sampled_uv", "phi1_opamp_uv", "amplify_opamp_uv", "switch_uv"];
const BOLTZMANN: f64 = 1.380649e-23;

// Capacitor network of the deck per side, in units
const C1: f64 = 28.0;
const C2: f64 = 28.0;
const C3: f64 = 1.0;
const NEXT_STAGE: f64 = 56.0;

// Band of the deck's integrals and its ties from each summing node to its output
const START_HZ: f64 = 1e6;
const STOP_HZ: f64 = 1e11;
const TIE_OHM: f64 = 1e8;

// Agreement with the calculations
// The sampled term is arithmetic on the deck's own temperature and unit, so it must agree to
// rounding. The other stand-in terms come from ngspice's integral over its grid of 100 points
// a decade, which agreed to 1e-6 when this bound was set. The hand calculation of the amplify
// term leaves out the second stage and the next stage's input switches, so it is held to 20%.
// A factor of 2 in power, a missing stage gain or a missing feedback factor misses that bound.
const EXACT: f64 = 1e-4;
const STAND_IN: f64 = 1e-3;
const HAND: f64 = 0.20;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("noise").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Turn to run ngspice, so that the tests of this file start one run at a time
fn ngspice_turn() -> MutexGuard<'static, ()> {
    static TURN: Mutex<()> = Mutex::new(());
    TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn corner(name: &str) -> Corner {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must be set to run the noise bench tests");
    let all = corners::from_limits(Path::new("signoff/mx2_stage.limits.toml")).unwrap();
    all.into_iter().find(|c| c.name == name).unwrap()
}

/// Complex number for the network's transfer functions
#[derive(Clone, Copy, Debug)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    fn imaginary(im: f64) -> Complex {
        Complex { re: 0.0, im }
    }

    fn norm_squared(self) -> f64 {
        self.re * self.re + self.im * self.im
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, b: Complex) -> Complex {
        Complex {
            re: self.re + b.re,
            im: self.im + b.im,
        }
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, b: Complex) -> Complex {
        Complex {
            re: self.re - b.re,
            im: self.im - b.im,
        }
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, b: Complex) -> Complex {
        Complex {
            re: self.re * b.re - self.im * b.im,
            im: self.re * b.im + self.im * b.re,
        }
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, b: Complex) -> Complex {
        let d = b.norm_squared();
        Complex {
            re: (self.re * b.re + self.im * b.im) / d,
            im: (self.im * b.re - self.re * b.im) / d,
        }
    }
}

/// Integral of a density over the deck's band, by Simpson's rule in the logarithm of frequency
fn integrate(density: impl Fn(f64) -> f64) -> f64 {
    let steps = 20_000;
    let (low, high) = (START_HZ.ln(), STOP_HZ.ln());
    let h = (high - low) / steps as f64;
    let mut sum = 0.0;
    for k in 0..=steps {
        let x = low + k as f64 * h;
        let weight = if k == 0 || k == steps {
            1.0
        } else if k % 2 == 1 {
            4.0
        } else {
            2.0
        };
        let f = x.exp();
        sum += weight * density(f) * f;
    }
    sum * h / 3.0
}

/// What the deck measured of the kit at its corner
#[derive(Debug, Clone)]
struct Kit {
    kelvin: f64,
    unit_f: f64,
    unity_ohm: f64,
    input_ohm: f64,
    refp_ohm: f64,
    refn_ohm: f64,
    feedback_c2_ohm: f64,
    feedback_c3_ohm: f64,
    c3_sample_ohm: f64,
}

impl Kit {
    fn read(figures: &BTreeMap<String, Vec<f64>>, run: &str) -> Kit {
        let value = |name: &str| bench::one(figures, name, run).unwrap();
        Kit {
            kelvin: value("kelvin"),
            unit_f: value("unit_ff") * 1e-15,
            unity_ohm: value("unity_ohm"),
            input_ohm: value("input_ohm"),
            refp_ohm: value("refp_ohm"),
            refn_ohm: value("refn_ohm"),
            feedback_c2_ohm: value("feedback_c2_ohm"),
            feedback_c3_ohm: value("feedback_c3_ohm"),
            c3_sample_ohm: value("c3_sample_ohm"),
        }
    }

    fn kt(&self) -> f64 {
        BOLTZMANN * self.kelvin
    }

    /// Input capacitance C1 + C2 of one side, which turns a sampled charge into an input voltage
    fn input_f(&self) -> f64 {
        (C1 + C2) * self.unit_f
    }

    /// Stage gain (C1 + C2)/(C2 + C3)
    fn gain(&self) -> f64 {
        (C1 + C2) / (C2 + C3)
    }

    /// Admittance of a capacitor of `units` behind a switch of `ohm`
    fn branch(&self, units: f64, ohm: f64, w: f64) -> Complex {
        let c = units * self.unit_f;
        Complex::imaginary(w * c) / (Complex::real(1.0) + Complex::imaginary(w * ohm * c))
    }

    /// The three branches of one side in the amplify phase, with its own reference switch
    fn amplify_branches(&self, reference_ohm: f64, w: f64) -> [(Complex, f64); 3] {
        [
            (self.branch(C1, reference_ohm, w), reference_ohm),
            (self.branch(C2, self.feedback_c2_ohm, w), self.feedback_c2_ohm),
            (self.branch(C3, self.feedback_c3_ohm, w), self.feedback_c3_ohm),
        ]
    }

    /// Share of one side's summing node that follows its output in the amplify phase
    fn follows(&self, reference_ohm: f64, w: f64) -> (Complex, Complex) {
        let [(y1, _), (y2, _), (y3, _)] = self.amplify_branches(reference_ohm, w);
        let tie = Complex::real(1.0 / TIE_OHM);
        let total = y1 + y2 + y3 + tie;
        ((y2 + y3 + tie) / total, total)
    }

    /// Next stage's capacitors seen from the output through its input switch
    fn next_stage(&self, w: f64) -> Complex {
        let c = NEXT_STAGE * self.unit_f;
        Complex::real(1.0) / (Complex::real(1.0) + Complex::imaginary(w * self.input_ohm * c))
    }
}

/// Behavioural op-amp with the ports of mx2_opamp and a known input noise
#[derive(Clone, Debug)]
struct StandIn {
    name: &'static str,
    /// Differential gain of its ideal outputs
    gain: f64,
    /// Resistor and capacitor whose voltage is the differential input noise
    noise_ohm: f64,
    noise_pf: f64,
    /// Shift of the output common mode from VCM
    cm_shift_v: f64,
}

impl StandIn {
    fn nominal(name: &'static str) -> StandIn {
        StandIn {
            name,
            gain: 1e5,
            noise_ohm: 10e3,
            noise_pf: 1.0 / (2.0 * PI * 10e3 * 20e6) * 1e12,
            cm_shift_v: 0.0,
        }
    }

    fn netlist(&self) -> String {
        format!(
            "* behavioural stand-in for mx2_opamp: {name}\n\
             .subckt mx2_opamp inp inn outp outn vcm phi1 phi2 pd ibias vdd vss\n\
             rn nz vss {ohm:e}\n\
             cn nz vss {farad:e}\n\
             ed dn nz inp inn 1\n\
             vshift cm vcm dc {shift:e}\n\
             eop outp cm dn vss {half:e}\n\
             eon cm outn dn vss {half:e}\n\
             rib vdd ibias 100k noisy=0\n\
             .ends\n",
            name = self.name,
            ohm = self.noise_ohm,
            farad = self.noise_pf * 1e-12,
            shift = self.cm_shift_v,
            half = self.gain / 2.0,
        )
    }

    /// Density of the differential input noise in V^2/Hz
    fn density(&self, kit: &Kit, hz: f64) -> f64 {
        let x = 2.0 * PI * hz * self.noise_ohm * self.noise_pf * 1e-12;
        4.0 * kit.kt() * self.noise_ohm / (1.0 + x * x)
    }

    /// Charge of the summing nodes per volt of input noise in the sample phase
    fn sample_charge(&self, kit: &Kit, w: f64) -> Complex {
        let branches = [
            kit.branch(C1, kit.input_ohm, w),
            kit.branch(C2, kit.input_ohm, w),
            kit.branch(C3, kit.c3_sample_ohm, w),
        ];
        let total = branches.iter().fold(Complex::real(0.0), |s, &y| s + y);
        let a = Complex::real(self.gain);
        let node = a / (Complex::real(1.0 + self.gain) + Complex::real(kit.unity_ohm) * total);
        node * total / Complex::imaginary(w)
    }

    /// Loop factor of the amplify phase, (A/2)/(1 + (A/2)(bp + bn))
    fn amplify_loop(&self, kit: &Kit, w: f64) -> Complex {
        let (bp, _) = kit.follows(kit.refp_ohm, w);
        let (bn, _) = kit.follows(kit.refn_ohm, w);
        let half = Complex::real(self.gain / 2.0);
        half / (Complex::real(1.0) + half * (bp + bn))
    }

    /// Every term that the deck must print, by calculation
    fn expected(&self, kit: &Kit) -> BTreeMap<&'static str, f64> {
        let sampled = (2.0 * kit.kt() * (C1 + C2 + C3) * kit.unit_f).sqrt() / kit.input_f();
        let phi1 = integrate(|f| {
            let w = 2.0 * PI * f;
            self.sample_charge(kit, w).norm_squared() * self.density(kit, f)
        });
        let amplify = integrate(|f| {
            let w = 2.0 * PI * f;
            let out = Complex::real(2.0) * self.amplify_loop(kit, w) * kit.next_stage(w);
            out.norm_squared() * self.density(kit, f)
        });

        // Add each switch of both sides, whose noise reaches its summing node through its branch
        let switches = integrate(|f| {
            let w = 2.0 * PI * f;
            let out = Complex::real(2.0) * self.amplify_loop(kit, w) * kit.next_stage(w);
            let mut density = 0.0;
            for reference_ohm in [kit.refp_ohm, kit.refn_ohm] {
                let (_, total) = kit.follows(reference_ohm, w);
                for (y, ohm) in kit.amplify_branches(reference_ohm, w) {
                    density += (out * y / total).norm_squared() * 4.0 * kit.kt() * ohm;
                }
            }
            density
        });
        let gain = kit.gain();
        BTreeMap::from([
            ("sampled_uv", sampled * 1e6),
            ("phi1_opamp_uv", phi1.sqrt() / kit.input_f() * 1e6),
            ("amplify_opamp_uv", amplify.sqrt() / gain * 1e6),
            ("switch_uv", switches.sqrt() / gain * 1e6),
        ])
    }
}

/// Run a deck at a corner on the given cells in its own folder, with the log
fn run_deck(
    deck: &str,
    corner: &Corner,
    cells: &[PathBuf],
    dir: &Path,
    expected: &[String],
) -> (Result<BTreeMap<String, Vec<f64>>, String>, String) {
    let result = {
        let _turn = ngspice_turn();
        bench::run(Path::new(deck), corner, cells, dir, expected)
    };
    let log = std::fs::read_to_string(dir.join("run.log")).unwrap_or_default();
    (result, log)
}

/// Run the deck on a stand-in at a corner
fn run_stand_in(model: &StandIn, corner: &Corner) -> (Result<BTreeMap<String, Vec<f64>>, String>, String) {
    let dir = scratch(&format!("{}_{}", model.name, corner.name));
    let cell = dir.join("mx2_opamp_stand_in.spice");
    std::fs::write(&cell, model.netlist()).unwrap();
    let cells = [cell, PathBuf::from(LOADS_VIEW)];
    let expected = vec!["input_uv".to_string()];
    println!("running {DECK} at {} on the stand-in {model:?}", corner.name);
    run_deck(DECK, corner, &cells, &dir.join("run"), &expected)
}

/// Figures that the deck printed, read without requiring any
fn printed(log: &str, run: &str) -> BTreeMap<String, Vec<f64>> {
    bench::parse_figures(log, &[], run).unwrap()
}

#[test]
fn stand_in_terms_match_the_calculation_at_two_corners() {
    for name in ["tt", "ss_hot"] {
        let corner = corner(name);
        let model = StandIn::nominal("nominal");
        let (result, log) = run_stand_in(&model, &corner);
        let figures = result.unwrap_or_else(|e| panic!("{e}\n{log}"));
        let kit = Kit::read(&figures, name);
        println!("{name}: {kit:?}");

        // Check the deck's temperature and unit against the corner and the kit's model file
        let unit_ff = kit_facts::mim_unit_ff(&corner.cap, 5.0, 5.0).unwrap();
        assert!(
            (kit.kelvin - (corner.temp + 273.15)).abs() < 1e-6,
            "{name}: {} K",
            kit.kelvin
        );
        assert!(
            (kit.unit_f * 1e15 / unit_ff - 1.0).abs() < EXACT,
            "{name}: {} fF",
            kit.unit_f * 1e15
        );

        let expected = model.expected(&kit);
        let mut total = 0.0;
        for term in TERMS {
            let value = bench::one(&figures, term, name).unwrap();
            let miss = value / expected[term] - 1.0;
            let bound = if term == "sampled_uv" { EXACT } else { STAND_IN };
            println!(
                "{name}: {term} = {value:.5}, calculated {:.5}, miss {miss:+.5} (bound {bound})",
                expected[term]
            );
            assert!(miss.abs() < bound, "{name}: {term}");
            total += value * value;
        }

        // Check the total as the root-sum-square of the printed terms
        let input = bench::one(&figures, "input_uv", name).unwrap();
        println!(
            "{name}: input_uv = {input:.5}, root-sum-square of the terms {:.5}",
            total.sqrt()
        );
        assert!((input / total.sqrt() - 1.0).abs() < 1e-6, "{name}: input_uv");
    }
}

#[test]
fn negative_noise_power_prints_no_total() {
    // Give the stand-in a negative noise resistor, so both op-amp terms have a negative power
    let corner = corner("tt");
    let mut model = StandIn::nominal("negative_noise");
    model.noise_ohm = -10e3;
    let (result, log) = run_stand_in(&model, &corner);
    let error = result.expect_err("a negative noise power must fail the run");
    println!("{error}");
    assert!(!error.contains('\n'), "{error}");
    for line in [
        "Error: noise: the PHI1 op-amp term could not be formed",
        "Error: noise: the amplify op-amp term could not be formed",
        "Error: noise: not every term was formed",
    ] {
        assert!(error.contains(line), "{line} is missing from: {error}");
    }

    // Print the terms that could be formed and nothing else
    let figures = printed(&log, "negative_noise");
    for term in TERMS {
        let formed = term == "sampled_uv" || term == "switch_uv";
        assert_eq!(figures.contains_key(term), formed, "{term} printed or left out wrongly");
    }
    assert!(!figures.contains_key("input_uv"));
}

#[test]
fn operating_point_away_from_vcm_prints_no_total() {
    // Shift the stand-in's output common mode by 0.15 V, past the deck's 0.1 V bound
    let corner = corner("tt");
    let mut model = StandIn::nominal("common_mode_shift");
    model.cm_shift_v = 0.15;
    let (result, log) = run_stand_in(&model, &corner);
    let error = result.expect_err("an output common mode away from VCM must fail the run");
    println!("{error}");
    for copy in ["sample", "amplify"] {
        let line = format!("Error: noise: the {copy} copy's output common mode is 1.65");
        assert!(error.contains(&line), "{line} is missing from: {error}");
    }
    assert!(error.contains("Error: noise: a measurement of the deck failed, so no term is formed"));
    assert!(!printed(&log, "common_mode_shift").contains_key("input_uv"));
}

#[test]
fn missing_or_garbled_figures_fail() {
    let expected = vec!["input_uv".to_string()];
    let good = "Circuit: * mx2_stage input-referred noise from the op-amp's own noise and the switches as resistors\n\
                sampled_uv = 5.3290892e+01\n\
                phi1_opamp_uv = 1.3490243e+02\n\
                amplify_opamp_uv = 8.1971186e+01\n\
                switch_uv = 1.1040489e+01\n\
                input_uv = 1.6697231e+02\n\
                noise: all 4 terms formed\n";
    let figures = bench::parse_figures(good, &expected, "good").unwrap();
    println!("good log: {figures:?}");
    assert_eq!(figures.len(), 5);

    // Drop the total, garble it and print it as nan
    let missing = good.replace("input_uv = 1.6697231e+02\n", "");
    let garbled = good.replace("1.6697231e+02", "1.68.46e+02");
    let nan = good.replace("1.6697231e+02", "nan");
    for (run, log, words) in [
        ("missing", missing, "no input_uv"),
        ("garbled", garbled, "input_uv = '1.68.46e+02'"),
        ("nan", nan, "input_uv = NaN"),
    ] {
        let error = bench::parse_figures(&log, &expected, run).unwrap_err();
        println!("{run}: {error}");
        assert!(error.contains(words) && !error.contains('\n'), "{error}");
    }
}

#[test]
fn configuration_with_the_bench_judges_input_uv() {
    // Add the bench to a copy of the configuration, as the sign-off configuration will
    let dir = scratch("config");
    let config = dir.join("mx2_stage.toml");
    let text = std::fs::read_to_string("signoff/mx2_stage.toml").unwrap();
    let text = format!("{text}\n[[bench]]\nname = \"noise\"\ndeck = \"{DECK}\"\n");
    std::fs::write(&config, text).unwrap();
    assert_eq!(bench::deck_of(&config, "noise").unwrap(), Path::new(DECK));
    assert_eq!(bench::figures_of(&config, "noise").unwrap(), ["input_uv"]);
    let row = corners::spec_bound(Path::new("signoff/mx2_stage.limits.toml"), "input_noise", "max").unwrap();
    println!("input_noise max {row} uV");
    assert_eq!(row, 80.0);
}

/// Field `key=` of the line whose first word is `device`
fn field(text: &str, device: &str, key: &str) -> String {
    let line = text
        .lines()
        .find(|l| {
            l.split_whitespace()
                .next()
                .is_some_and(|w| w.eq_ignore_ascii_case(device))
        })
        .unwrap_or_else(|| panic!("no device {device}"));
    line.split_whitespace()
        .find_map(|w| w.strip_prefix(&format!("{key}=")))
        .unwrap_or_else(|| panic!("{line} has no {key}"))
        .to_string()
}

#[test]
fn decks_measure_the_switches_and_devices_of_the_views() {
    let deck = std::fs::read_to_string(DECK).unwrap();
    assert!(deck.starts_with("* "), "the deck needs a title line");
    assert!(deck.contains("\nset num_threads=1\n"));
    assert!(deck.contains("vvdd vdd 0 {vdd}"));
    for line in deck.lines() {
        let lower = line.to_ascii_lowercase();
        assert!(!lower.starts_with(".lib") && !lower.starts_with(".inc"), "{line}");
        assert!(!lower.starts_with(".temp"), "{line}");
    }

    // Hold the deck's band and ties to the values that the calculation uses
    assert_eq!(deck.matches("dec 100 1meg 100g 1").count(), 2);
    assert_eq!(deck.matches(" 1e8 noisy=0").count(), 2);

    // Measure every switch kind of the loads view, which the netlister sizes as the stage
    for (prefix, cell) in [
        ("xmunity", "mx2_unity_switch"),
        ("xminput", "mx2_input_switch"),
        ("xmrefp", "mx2_reference_switch"),
        ("xmrefn", "mx2_reference_switch"),
        ("xmfeedback2", "mx2_feedback_c2_switch"),
        ("xmfeedback3", "mx2_feedback_c3_switch"),
        ("xmsample3", "mx2_c3_sample_switch"),
    ] {
        let line = deck
            .lines()
            .find(|l| l.split_whitespace().next() == Some(prefix))
            .unwrap_or_else(|| panic!("no {prefix} in the deck"));
        println!("{line}");
        assert_eq!(line.split_whitespace().last(), Some(cell), "{line}");
    }

    // Compare the devices of the noise factor deck with the op-amp view's pair and load
    let devices = std::fs::read_to_string(DEVICES_DECK).unwrap();
    let opamp = std::fs::read_to_string("views/mx2_opamp.spice").unwrap();
    for (mine, theirs) in [("xpair", "XM1"), ("xload", "XM3")] {
        for key in ["W", "L", "m"] {
            assert_eq!(field(&devices, mine, key), field(&opamp, theirs, key), "{mine} {key}");
        }
    }
}

/// Hand calculation of the amplify phase's op-amp noise, input-referred in uV
///
/// The first stage alone with a single-pole loop gives an output noise of
/// 2 kT (gamma_pair + gamma_load gm_load/gm_pair)/(beta Cc), and the stage gain refers it to
/// the input.
fn hand_amplify_uv(kt: f64, unit_f: f64, compensation_units: f64, devices: &BTreeMap<String, Vec<f64>>) -> f64 {
    let value = |name: &str| bench::one(devices, name, "devices").unwrap();
    let ratio = value("gm_load_us") / value("gm_pair_us");
    let factor = value("gamma_pair") + value("gamma_load") * ratio;
    let beta = (C2 + C3) * unit_f / ((C1 + C2 + C3) * unit_f + value("cgg_pair_ff") * 1e-15);
    let cc = compensation_units * unit_f;
    let output = (2.0 * kt * factor / (beta * cc)).sqrt();
    output / ((C1 + C2) / (C2 + C3)) * 1e6
}

#[test]
fn amplify_term_matches_the_hand_calculation_at_tt() {
    let corner = corner("tt");
    let cells = bench::views(Path::new("views")).unwrap();

    // Measure the pair's and the load's gm, noise factor and the pair's gate capacitance
    let names: Vec<String> = ["gm_pair_us", "gm_load_us", "gamma_pair", "gamma_load", "cgg_pair_ff"]
        .map(String::from)
        .to_vec();
    let (result, log) = run_deck(DEVICES_DECK, &corner, &cells, &scratch("devices"), &names);
    let devices = result.unwrap_or_else(|e| panic!("{e}\n{log}"));
    println!("devices: {devices:?}");

    // Run the bench on the committed op-amp view
    println!("running {DECK} at tt on the committed views");
    let (result, log) = run_deck(DECK, &corner, &cells, &scratch("opamp_tt"), &["input_uv".to_string()]);
    let figures = result.unwrap_or_else(|e| panic!("{e}\n{log}"));
    for term in TERMS.iter().chain(["input_uv"].iter()) {
        println!("tt: {term} = {:.3}", bench::one(&figures, term, "tt").unwrap());
    }

    // Take Cc from the op-amp view and the unit from the kit
    let opamp = std::fs::read_to_string("views/mx2_opamp.spice").unwrap();
    let compensation: f64 = field(&opamp, "XCCP", "m").parse().unwrap();
    let unit_f = kit_facts::mim_unit_ff(&corner.cap, 5.0, 5.0).unwrap() * 1e-15;
    let kt = BOLTZMANN * (corner.temp + 273.15);
    let hand = hand_amplify_uv(kt, unit_f, compensation, &devices);
    let bench_uv = bench::one(&figures, "amplify_opamp_uv", "tt").unwrap();
    let miss = bench_uv / hand - 1.0;
    println!("amplify_opamp_uv = {bench_uv:.3}, hand {hand:.3}, miss {miss:+.4} (bound {HAND})");
    assert!(miss.abs() < HAND);

    // Show that a factor of 2 in power, a missing stage gain or a missing feedback factor misses the bound
    let beta = (C2 + C3) / (C1 + C2 + C3);
    for (slip, value) in [
        ("twice the power", hand * 2f64.sqrt()),
        ("half the power", hand / 2f64.sqrt()),
        ("no stage gain", hand * (C1 + C2) / (C2 + C3)),
        ("no feedback factor", hand * beta.sqrt()),
    ] {
        let slip_miss = bench_uv / value - 1.0;
        println!("{slip}: {value:.3} uV, miss {slip_miss:+.4}");
        assert!(slip_miss.abs() > HAND, "{slip}");
    }

    // Hold the sampled term to its formula exactly
    let sampled = (2.0 * kt * (C1 + C2 + C3) * unit_f).sqrt() / ((C1 + C2) * unit_f) * 1e6;
    let printed = bench::one(&figures, "sampled_uv", "tt").unwrap();
    println!("sampled_uv = {printed:.4}, formula {sampled:.4}");
    assert!((printed / sampled - 1.0).abs() < EXACT);
}
