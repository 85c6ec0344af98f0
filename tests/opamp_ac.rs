//! Op-amp AC bench tests

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};
use suitra::bench;
use suitra::corners::{self, Corner};
use suitra::sizing::kit_facts;

const DECK: &str = "benches/opamp_ac.sp";
const LOADS_VIEW: &str = "views/mx2_loads.spice";
const FIGURES: [&str; 8] = [
    "out_cm_v",
    "dc_gain_db",
    "ugf_hz",
    "pm_deg",
    "loop_crossover_hz",
    "loop_pm_deg",
    "unity_crossover_hz",
    "unity_pm_deg",
];

/// VCM of the deck in V
const VCM: f64 = 1.5;

/// Rise of a macro-model's output common mode per volt on its chosen clock
const CM_SHIFT: f64 = 0.03;

// Agreement with the hand calculation
// The kit switches add gate and overlap capacitance to every output, which the hand calculation leaves out.
// The 10 pF on each output of the macro-model keeps their effect near 0.6% in frequency and 0.6 degrees in
// margin. Twice the loop gain, half the load, or the voltage injection alone in place of Tian's loop gain
// misses by more than these bounds, and a swapped sign fails the run.
const GAIN_DB: f64 = 0.05;
const FREQUENCY: f64 = 0.02;
const MARGIN_DEG: f64 = 1.5;
const VOLTS: f64 = 1e-3;

// Capacitor network of the deck per side, in units
const C1: f64 = 28.0;
const C2: f64 = 28.0;
const C3: f64 = 1.0;
const NEXT_STAGE: f64 = 56.0;
const COMPARATOR: f64 = 10.0;

/// Capacitance on the amplify summing node beyond C1, C2 and C3, in units
/// The macro-model has no input capacitance and no switch touches that node.
const SUMMING_OTHER: f64 = 0.0;

// Frequencies of the dip in the dip model
const DIP_ZERO_HZ: f64 = 20e3;
const DIP_POLE_HZ: f64 = 200e3;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("opamp_ac").join(name);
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

fn tt() -> Corner {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must be set to run the op-amp AC bench tests");
    let all = corners::from_limits(Path::new("signoff/mx2_stage.limits.toml")).unwrap();
    all.into_iter().find(|c| c.name == "tt").unwrap()
}

/// Complex number as (real, imaginary)
type Complex = (f64, f64);

fn polar(magnitude: f64, degrees: f64) -> Complex {
    let radians = degrees.to_radians();
    (magnitude * radians.cos(), magnitude * radians.sin())
}

fn add(a: Complex, b: Complex) -> Complex {
    (a.0 + b.0, a.1 + b.1)
}

fn div(a: Complex, b: Complex) -> Complex {
    let d = b.0 * b.0 + b.1 * b.1;
    ((a.0 * b.0 + a.1 * b.1) / d, (a.1 * b.0 - a.0 * b.1) / d)
}

fn abs(a: Complex) -> f64 {
    a.0.hypot(a.1)
}

/// Capacitor network of the deck, with the kit's unit value
struct Network {
    unit_pf: f64,
}

impl Network {
    fn new(corner: &Corner) -> Network {
        let unit_ff = kit_facts::mim_unit_ff(&corner.cap, 5.0, 5.0).unwrap();
        Network {
            unit_pf: unit_ff / 1000.0,
        }
    }

    /// Feedback factor of the amplify connection
    fn beta(&self) -> f64 {
        (C2 + C3) / (C1 + C2 + C3 + SUMMING_OTHER)
    }

    /// Load on each output in the amplify connection, C2 + C3 in series with C1 beside the next stage
    fn amplify_load_pf(&self) -> f64 {
        let feedback = C2 + C3;
        self.unit_pf * (feedback * (C1 + SUMMING_OTHER) / (feedback + C1 + SUMMING_OTHER) + NEXT_STAGE + COMPARATOR)
    }

    /// Load on each output in the unity-gain connection, the whole summing node
    fn unity_load_pf(&self) -> f64 {
        self.unit_pf * (C1 + C2 + C3)
    }
}

/// Behavioural op-amp with the ports of mx2_opamp
#[derive(Clone, Debug)]
struct Macro {
    name: &'static str,
    /// Differential DC gain with open outputs
    gain: f64,
    dominant_hz: f64,
    output_ohm: f64,
    output_pf: f64,
    inverted: bool,
    dip: bool,
    /// Clock whose level raises the output common mode by CM_SHIFT per volt
    shifted_by: &'static str,
}

impl Macro {
    fn nominal(name: &'static str) -> Macro {
        Macro {
            name,
            gain: 1e5,
            dominant_hz: 10.5,
            output_ohm: 7.4e3,
            output_pf: 10.0,
            inverted: false,
            dip: false,
            shifted_by: "phi2",
        }
    }

    fn netlist(&self) -> String {
        // Split the gain between a transconductance stage and an output stage of gain 20
        let g1 = 1e-4;
        let gm2 = 20.0 / self.output_ohm;
        let r1 = self.gain / (2.0 * g1 * 20.0);
        let c1 = 1.0 / (2.0 * PI * r1 * self.dominant_hz);
        let (plus, minus) = if self.inverted { ("inn", "inp") } else { ("inp", "inn") };
        let mut text = format!(
            "* behavioural stand-in for mx2_opamp: {}\n\
             .subckt mx2_opamp inp inn outp outn vcm phi1 phi2 pd ibias vdd vss\n\
             g1 vss n1 {plus} {minus} {g1:e}\n\
             r1 n1 vss {r1:e}\n\
             c1 n1 vss {c1:e}\n",
            self.name
        );

        // Add two lead sections, each a buffer of gain 10 into a 9k and 1k divider bridged by a capacitor
        let mut drive = "n1".to_string();
        if self.dip {
            let bridge = 1.0 / (2.0 * PI * DIP_ZERO_HZ * 9e3);
            for k in 1..=2 {
                text += &format!(
                    "e{k} x{k} vss {drive} vss 10\nra{k} x{k} y{k} 9e3\nca{k} x{k} y{k} {bridge:e}\nrb{k} y{k} vss 1e3\n"
                );
                drive = format!("y{k}");
            }
        }

        text += &format!(
            "ecm cm vcm {} vss {CM_SHIFT}\n\
             g2p vss outp {drive} vss {gm2:e}\n\
             g2n outn vss {drive} vss {gm2:e}\n\
             rop outp cm {ro:e}\n\
             ron outn cm {ro:e}\n\
             cop outp vss {co:e}\n\
             con outn vss {co:e}\n\
             .ends\n",
            self.shifted_by,
            ro = self.output_ohm,
            co = self.output_pf * 1e-12,
        );
        text
    }

    /// Magnitude and phase in degrees of the differential gain, with a load on each output
    fn response(&self, hz: f64, load_pf: f64) -> (f64, f64) {
        let output_hz = 1.0 / (2.0 * PI * self.output_ohm * (self.output_pf + load_pf) * 1e-12);
        let mut corners = vec![(self.dominant_hz, -1.0), (output_hz, -1.0)];
        if self.dip {
            corners.extend([
                (DIP_ZERO_HZ, 1.0),
                (DIP_ZERO_HZ, 1.0),
                (DIP_POLE_HZ, -1.0),
                (DIP_POLE_HZ, -1.0),
            ]);
        }
        let (mut magnitude, mut degrees) = (self.gain, 0.0);
        for (corner, power) in corners {
            let x = hz / corner;
            magnitude *= (1.0 + x * x).powf(power / 2.0);
            degrees += power * x.atan().to_degrees();
        }
        (magnitude, degrees)
    }

    fn amplify_gain(&self, network: &Network, hz: f64) -> (f64, f64) {
        self.response(hz, network.amplify_load_pf())
    }

    fn amplify_loop(&self, network: &Network, hz: f64) -> (f64, f64) {
        let (magnitude, degrees) = self.amplify_gain(network, hz);
        (magnitude * network.beta(), degrees)
    }

    fn unity_loop(&self, network: &Network, hz: f64) -> (f64, f64) {
        self.response(hz, network.unity_load_pf())
    }

    /// Figures that the deck must print, by hand
    fn expected(&self, network: &Network, vdd: f64) -> BTreeMap<&'static str, f64> {
        let (ugf, pm) = crossing(|f| self.amplify_gain(network, f));
        let (loop_hz, loop_pm) = crossing(|f| self.amplify_loop(network, f));
        let (unity_hz, unity_pm) = crossing(|f| self.unity_loop(network, f));
        let shift = if self.shifted_by == "phi2" { CM_SHIFT * vdd } else { 0.0 };
        BTreeMap::from([
            ("out_cm_v", VCM + shift),
            ("dc_gain_db", 20.0 * self.amplify_gain(network, 1.0).0.log10()),
            ("ugf_hz", ugf),
            ("pm_deg", pm),
            ("loop_crossover_hz", loop_hz),
            ("loop_pm_deg", loop_pm),
            ("unity_crossover_hz", unity_hz),
            ("unity_pm_deg", unity_pm),
        ])
    }

    /// Amplify loop gain of the series voltage injection alone, Tv = A beta + Zout/Zload
    fn voltage_injection_loop(&self, network: &Network, hz: f64) -> Complex {
        let open = self.response(hz, 0.0);
        let w = 2.0 * PI * hz;
        let output_admittance = (1.0 / self.output_ohm, w * self.output_pf * 1e-12);
        let load_admittance = (0.0, w * network.amplify_load_pf() * 1e-12);
        add(
            polar(open.0 * network.beta(), open.1),
            div(load_admittance, output_admittance),
        )
    }
}

/// Frequency of the deck's sweep at index k, 100 points a decade from 1 Hz
fn grid(k: usize) -> f64 {
    10f64.powf(k as f64 / 100.0)
}

/// First fall of a curve through 1 on the deck's grid, refined by bisection, and 180 degrees plus its phase there
fn crossing(curve: impl Fn(f64) -> (f64, f64)) -> (f64, f64) {
    let k = (0..1000)
        .find(|&k| curve(grid(k)).0 > 1.0 && curve(grid(k + 1)).0 <= 1.0)
        .expect("the hand calculation has no crossing below 10 GHz");
    let (mut low, mut high) = (grid(k), grid(k + 1));
    for _ in 0..100 {
        let mid = (low * high).sqrt();
        if curve(mid).0 > 1.0 {
            low = mid;
        } else {
            high = mid;
        }
    }
    (low, 180.0 + curve(low).1)
}

/// Sign changes of a curve's magnitude about 1 on the deck's grid
fn crossings(curve: impl Fn(f64) -> (f64, f64)) -> usize {
    (0..1000)
        .filter(|&k| (curve(grid(k)).0 > 1.0) != (curve(grid(k + 1)).0 > 1.0))
        .count()
}

/// Run the deck on a macro-model at tt in its own folder
fn run_macro(model: &Macro) -> (Result<BTreeMap<String, Vec<f64>>, String>, String) {
    let dir = scratch(model.name);
    let cell = dir.join("mx2_opamp_macro.spice");
    std::fs::write(&cell, model.netlist()).unwrap();
    let cells = [cell, PathBuf::from(LOADS_VIEW)];
    let expected: Vec<String> = FIGURES.iter().map(|f| f.to_string()).collect();

    // Run a copy without the deck's KLU line, because KLU stops the transient that finds the ideal
    // macro-model's operating point (timestep too small); the extracted op-amp needs it for speed
    let text = std::fs::read_to_string(DECK).unwrap();
    assert_eq!(text.matches("\n.option klu\n").count(), 1, "the deck must choose KLU once");
    let deck = dir.join("opamp_ac_sparse.sp");
    std::fs::write(&deck, text.replace("\n.option klu\n", "\n")).unwrap();
    println!("running {DECK} with the default solver on the macro-model {} ({model:?})", model.name);
    let result = {
        let _turn = ngspice_turn();
        bench::run(&deck, &tt(), &cells, &dir.join("run"), &expected)
    };
    let log = std::fs::read_to_string(dir.join("run/run.log")).unwrap_or_default();
    (result, log)
}

/// Compare each figure with the hand calculation
fn assert_agrees(model: &Macro, figures: &BTreeMap<String, Vec<f64>>, expected: &BTreeMap<&str, f64>) {
    for name in FIGURES {
        let values = &figures[name];
        assert_eq!(values.len(), 1, "{}: {name} printed {} times", model.name, values.len());
        let (measured, hand) = (values[0], expected[name]);
        let (miss, bound, unit) = if name.ends_with("_hz") {
            (measured / hand - 1.0, FREQUENCY, "relative")
        } else if name.ends_with("_deg") {
            (measured - hand, MARGIN_DEG, "deg")
        } else if name.ends_with("_db") {
            (measured - hand, GAIN_DB, "dB")
        } else {
            (measured - hand, VOLTS, "V")
        };
        println!(
            "{}: {name} = {measured:.6e}, hand {hand:.6e}, miss {miss:+.4} {unit} (bound {bound})",
            model.name
        );
        assert!(miss.abs() < bound, "{}: {name} = {measured}, hand {hand}", model.name);
    }
}

#[test]
fn loop_gains_match_the_hand_calculation() {
    let corner = tt();
    let network = Network::new(&corner);
    println!(
        "unit {:.3} fF, beta {:.4}, amplify load {:.3} pF, unity load {:.3} pF",
        network.unit_pf * 1e3,
        network.beta(),
        network.amplify_load_pf(),
        network.unity_load_pf()
    );

    // Take 100 dB with its dominant pole just above 10 Hz, the lowest that the deck accepts
    let nominal = Macro::nominal("nominal");
    let expected = nominal.expected(&network, corner.vdd);

    // Show that a factor of 2 or the voltage injection alone would miss the bounds
    let beta = network.beta();
    let slips = [
        (
            "twice the loop gain",
            crossing(|f| {
                let (magnitude, degrees) = nominal.amplify_loop(&network, f);
                (2.0 * magnitude, degrees)
            }),
        ),
        (
            "half the load",
            crossing(|f| {
                let (magnitude, degrees) = nominal.response(f, network.amplify_load_pf() / 2.0);
                (magnitude * beta, degrees)
            }),
        ),
        (
            "the voltage injection alone",
            crossing(|f| {
                let t = nominal.voltage_injection_loop(&network, f);
                (abs(t), t.1.atan2(t.0).to_degrees())
            }),
        ),
    ];
    for (slip, (hz, margin)) in slips {
        let frequency_miss = hz / expected["loop_crossover_hz"] - 1.0;
        let margin_miss = margin - expected["loop_pm_deg"];
        println!("{slip}: crossover {frequency_miss:+.4} relative, margin {margin_miss:+.2} deg");
        assert!(
            frequency_miss.abs() > FREQUENCY || margin_miss.abs() > MARGIN_DEG,
            "{slip}"
        );
    }

    let (result, log) = run_macro(&nominal);
    let figures = result.unwrap_or_else(|e| panic!("{e}\n{log}"));
    assert_agrees(&nominal, &figures, &expected);

    // Hold the amplify loop gain just above 1 at 1 Hz, and raise the unity-gain copy's common mode instead
    let mut edge = Macro::nominal("just_above_one");
    edge.dominant_hz = 10e3;
    edge.gain = 1.0;
    edge.gain = 1.02 / edge.amplify_loop(&network, 1.0).0;
    edge.shifted_by = "phi1";
    let expected = edge.expected(&network, corner.vdd);
    let (result, log) = run_macro(&edge);
    let figures = result.unwrap_or_else(|e| panic!("{e}\n{log}"));
    assert_agrees(&edge, &figures, &expected);
}

#[test]
fn ties_are_negligible_where_the_deck_measures() {
    let corner = tt();
    let network = Network::new(&corner);

    // Read the ties that the AC analyses see from the deck
    let deck = std::fs::read_to_string(DECK).unwrap();
    let netlist = &deck[..deck.find("\n.control").expect("the deck has a .control block")];
    let ohms: Vec<f64> = netlist
        .lines()
        .filter(|l| l.to_ascii_lowercase().starts_with("rdc"))
        .map(|l| {
            let ac = l.split_whitespace().find_map(|w| w.strip_prefix("ac="));
            ac.expect("a tie gives its AC value").parse().unwrap()
        })
        .collect();
    println!("ties of the deck: {ohms:?} ohm");
    assert_eq!(ohms.len(), 2, "the deck must hold one tie a side");

    // Take every crossing at which the passing macro-models are read
    let mut edge = Macro::nominal("just_above_one");
    edge.dominant_hz = 10e3;
    edge.gain = 1.0;
    edge.gain = 1.02 / edge.amplify_loop(&network, 1.0).0;
    let mut frequencies = vec![1.0];
    for model in [Macro::nominal("nominal"), edge] {
        let expected = model.expected(&network, corner.vdd);
        frequencies.extend(["ugf_hz", "loop_crossover_hz", "unity_crossover_hz"].map(|f| expected[f]));
    }

    let unit = network.unit_pf * 1e-12;
    let (feedback, c1) = ((C2 + C3) * unit, C1 * unit);
    let output_admittance = 1.0 / Macro::nominal("nominal").output_ohm;
    for &ohm in &ohms {
        for &hz in &frequencies {
            let w = 2.0 * PI * hz;

            // Compare the feedback factor with and without the tie beside C2 and C3
            let bridge = (1.0 / ohm, w * feedback);
            let with = div(bridge, add(bridge, (0.0, w * c1)));
            let beta_shift = abs(add(with, (-network.beta(), 0.0))) / network.beta();

            // Compare the load that the tie adds with the output conductance
            let bare = w * feedback * c1 / (feedback + c1);
            let bridged = div((-w * c1 * bridge.1, w * c1 * bridge.0), add(bridge, (0.0, w * c1)));
            let load_shift = abs(add(bridged, (0.0, -bare))) / output_admittance;
            println!(
                "{ohm:e} ohm at {hz:.4e} Hz: beta moves by {beta_shift:.2e}, the load by {load_shift:.2e} of 1/rout"
            );
            // Allow 1% at 1 Hz, where the edge macro-models stand 2% from a loop gain of 1
            assert!(beta_shift < if hz < 2.0 { 1e-2 } else { 1e-4 }, "{hz} Hz");
            assert!(load_shift < 1e-4, "{hz} Hz");
        }
    }
}

/// Deck's own reasons for failing, each one line
fn deck_errors(error: &str) -> Vec<String> {
    error
        .split("; ")
        .filter_map(|part| part.find("Error: opamp_ac: ").map(|at| part[at..].to_string()))
        .filter(|line| line != "Error: opamp_ac: not every figure was measured")
        .collect()
}

/// Value that a "CURVE is VALUE at 1 Hz, not above 1" line gives
fn below_one_value(errors: &[String], curve: &str) -> f64 {
    let head = format!("Error: opamp_ac: {curve} is ");
    let line = errors
        .iter()
        .find(|l| l.starts_with(&head) && l.ends_with(" at 1 Hz, not above 1"))
        .unwrap_or_else(|| panic!("no below-1 line for {curve} in {errors:?}"));
    line[head.len()..].split_whitespace().next().unwrap().parse().unwrap()
}

/// Run a macro-model that must fail, and check its reasons and that it prints only the figures it could measure
fn assert_fails(model: &Macro, reasons: usize, printed: &[&str]) -> Vec<String> {
    let (result, log) = run_macro(model);
    let error = result.expect_err(&format!("{} must fail", model.name));
    println!("{}: {error}", model.name);
    assert!(!error.contains('\n'), "{error}");
    assert!(
        error.contains("Error: opamp_ac: not every figure was measured"),
        "{error}"
    );
    let errors = deck_errors(&error);
    assert_eq!(errors.len(), reasons, "{errors:?}");

    let figures = bench::parse_figures(&log, &[], model.name).unwrap();
    for name in FIGURES {
        assert_eq!(
            figures.contains_key(name),
            printed.contains(&name),
            "{}: {name} printed or left out wrongly",
            model.name
        );
    }
    errors
}

#[test]
fn runs_without_one_clean_crossing_fail_clearly() {
    let corner = tt();
    let network = Network::new(&corner);

    // Hold the amplify loop gain just below 1 at 1 Hz, with the dominant pole just below 10 Hz
    let mut below = Macro::nominal("just_below_one");
    below.dominant_hz = 9.5;
    below.gain = 1.0;
    below.gain = 0.98 / below.amplify_loop(&network, 1.0).0;
    let printed = ["out_cm_v", "ugf_hz", "pm_deg", "unity_crossover_hz", "unity_pm_deg"];
    let errors = assert_fails(&below, 2, &printed);
    assert!(
        (below_one_value(&errors, "amplify_loop") - 0.98).abs() < 1e-3,
        "{errors:?}"
    );
    let droop = 20.0 * (below.amplify_gain(&network, 1.0).0 / below.amplify_gain(&network, 10.0).0).log10();
    let head = "Error: opamp_ac: the op-amp gain falls by ";
    let line = errors.iter().find(|l| l.starts_with(head)).expect("a droop line");
    let printed_droop: f64 = line[head.len()..].split_whitespace().next().unwrap().parse().unwrap();
    println!("droop {printed_droop} dB, hand {droop:.4} dB");
    assert!(droop > 3.0 && (printed_droop - droop).abs() < 0.01);

    // Keep the op-amp gain below 1 everywhere
    let mut weak = Macro::nominal("below_one_everywhere");
    weak.dominant_hz = 10e3;
    weak.gain = 1.0;
    weak.gain = 0.98 / weak.amplify_gain(&network, 1.0).0;
    let errors = assert_fails(&weak, 3, &["out_cm_v", "dc_gain_db"]);
    for (curve, hand) in [
        ("opamp_gain", weak.amplify_gain(&network, 1.0).0),
        ("amplify_loop", weak.amplify_loop(&network, 1.0).0),
        ("unity_loop", weak.unity_loop(&network, 1.0).0),
    ] {
        let value = below_one_value(&errors, curve);
        println!("{curve}: {value} at 1 Hz, hand {hand:.5}");
        assert!((value - hand).abs() < 1e-3);
    }

    // Keep every curve above 1 up to 10 GHz
    let mut flat = Macro::nominal("no_fall_below_10_ghz");
    flat.gain = 1e4;
    flat.dominant_hz = 1e12;
    flat.output_ohm = 10.0;
    flat.output_pf = 1.0;
    let errors = assert_fails(&flat, 3, &["out_cm_v", "dc_gain_db"]);
    for curve in ["opamp_gain", "amplify_loop", "unity_loop"] {
        let line = format!("Error: opamp_ac: {curve} does not fall to 1 below 10 GHz");
        assert!(errors.contains(&line), "{errors:?}");
    }

    // Swap the op-amp's inputs, so every curve starts inverted
    let mut swapped = Macro::nominal("swapped_inputs");
    swapped.inverted = true;
    let errors = assert_fails(&swapped, 3, &["out_cm_v", "dc_gain_db"]);
    for curve in ["opamp_gain", "amplify_loop", "unity_loop"] {
        let line = format!("Error: opamp_ac: {curve} is inverted at 1 Hz (its real part is not positive)");
        assert!(errors.contains(&line), "{errors:?}");
    }

    // Dip below 1 and rise again before the last fall, so no single crossing exists
    let mut dip = Macro::nominal("dip_below_one");
    dip.gain = 100.0;
    dip.dominant_hz = 100.0;
    dip.dip = true;
    let errors = assert_fails(&dip, 3, &["out_cm_v", "dc_gain_db"]);
    for (curve, count) in [
        ("opamp_gain", crossings(|f| dip.amplify_gain(&network, f))),
        ("amplify_loop", crossings(|f| dip.amplify_loop(&network, f))),
        ("unity_loop", crossings(|f| dip.unity_loop(&network, f))),
    ] {
        println!("{curve}: {count} crossings by hand");
        assert_eq!(count, 3);
        let line = format!("Error: opamp_ac: {curve} crosses 1 {count} times, so its margin is undecided");
        assert!(errors.contains(&line), "{errors:?}");
    }
}

#[test]
fn missing_or_garbled_figures_fail() {
    let expected: Vec<String> = FIGURES.iter().map(|f| f.to_string()).collect();
    let good = "Circuit: * mx2_opamp ac bench in the amplify and unity-gain connections\n\
                out_cm_v = 1.5000001e+00\n\
                dc_gain_db          =  9.996070e+01\n\
                ugf_hz              =  8.658069e+05\n\
                pm_deg              =  5.999747e+01\n\
                loop_crossover_hz   =  4.841624e+05\n\
                loop_pm_deg         =  7.211474e+01\n\
                unity_crossover_hz  =  8.786460e+05\n\
                unity_pm_deg        =  6.143864e+01\n\
                opamp_ac: all 8 figures measured\n";
    let figures = bench::parse_figures(good, &expected, "good").unwrap();
    println!("good log: {figures:?}");
    assert_eq!(figures.len(), 8);

    // Drop one figure, garble one and print one as nan
    let missing = good.replace("loop_pm_deg ", "loop_margin ");
    let garbled = good.replace("8.786460e+05", "8.78.6e+05");
    let nan = good.replace("5.999747e+01", "nan");
    for (run, log, words) in [
        ("missing", missing, "no loop_pm_deg"),
        ("garbled", garbled, "unity_crossover_hz = '8.78.6e+05'"),
        ("nan", nan, "pm_deg = NaN"),
    ] {
        let error = bench::parse_figures(&log, &expected, run).unwrap_err();
        println!("{run}: {error}");
        assert!(error.contains(words) && !error.contains('\n'), "{error}");
    }
}

#[test]
fn configuration_names_the_bench_and_its_judged_figure() {
    let config = Path::new("signoff/mx2_stage.toml");
    assert_eq!(bench::deck_of(config, "opamp_ac").unwrap(), Path::new(DECK));
    assert_eq!(bench::figures_of(config, "opamp_ac").unwrap(), ["dc_gain_db"]);
}

#[test]
fn deck_draws_its_networks_from_the_loads_view() {
    let deck = std::fs::read_to_string(DECK).unwrap();
    assert!(deck.starts_with("* "), "the deck needs a title line");
    assert!(deck.contains("\nset num_threads=1\n"));
    assert!(deck.contains("vvdd vdd 0 {vdd}"));
    for line in deck.lines() {
        let lower = line.to_ascii_lowercase();
        assert!(!lower.starts_with(".lib") && !lower.starts_with(".inc"), "{line}");
        assert!(
            !lower.contains("sky130_fd_pr__"),
            "the deck draws a kit device itself: {line}"
        );
    }

    // Find each network of both copies in the loads view
    let view = std::fs::read_to_string(LOADS_VIEW).unwrap();
    for (instance, cell) in [
        ("xnetworka", "mx2_amplify_network"),
        ("xnexta", "mx2_next_stage"),
        ("xcomparatora", "mx2_comparator_load"),
        ("xnetworku", "mx2_sample_network"),
    ] {
        let line = deck
            .lines()
            .find(|l| l.split_whitespace().next() == Some(instance))
            .unwrap_or_else(|| panic!("no {instance} in the deck"));
        println!("{line}");
        assert_eq!(line.split_whitespace().last(), Some(cell), "{line}");
        assert!(
            view.contains(&format!("\n.subckt {cell} ")),
            "the loads view has no {cell}"
        );
    }
}
