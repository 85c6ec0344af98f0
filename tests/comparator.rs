//! Comparator sizing and verify tests

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use suitra::bench;
use suitra::corners::{self, Corner};
use suitra::design::Design;
use suitra::sizing::comparator::{self, Constants, Devices, LoadCurve, Prediction, Sizing};
use suitra::sizing::opamp::{CornerTables, Mos};
use suitra::sizing::tables::{Device, Grid, Table};
use suitra::verify::{self, ComparatorCorner, Report};

/// Pair mismatch constants of the hand calculations, in mV um
const CONSTANTS: Constants = Constants {
    nfet_pair_mv_um: 11.6,
    pfet_pair_mv_um: 17.0,
};

fn design_text() -> String {
    std::fs::read_to_string("design/mx2_stage.toml").expect("design input")
}

fn design() -> Design {
    Design::parse(&design_text()).expect("design input")
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("comparator", name)
}

fn locked_corners() -> Vec<Corner> {
    corners::from_limits(Path::new("signoff/mx2_stage.limits.toml")).unwrap()
}

/// Tables of both devices at the locked corners
fn built_tables() -> Vec<(Corner, PathBuf)> {
    let out = common::locked_tables();
    locked_corners().into_iter().map(|c| (c, out.clone())).collect()
}

fn corner_tables() -> Vec<CornerTables> {
    built_tables()
        .iter()
        .map(|(c, dir)| CornerTables::load(dir, c, 100.0, 0.0).unwrap())
        .collect()
}

/// Prediction that meets every target of the design input
fn good(corner: &str) -> Prediction {
    Prediction {
        corner: corner.into(),
        tail_ua: 40.0,
        current_ua: 60.0,
        tail_node_v: 0.5,
        load_drop_v: 0.5,
        full_drop_v: Some(1.2),
        headroom_v: 2.0,
        gm_pair_us: 200.0,
        gds_pair_us: 1.0,
        gm_load_us: 20.0,
        gds_load_us: 30.0,
        gain: 6.5,
        bandwidth_hz: 50e6,
        input_ff: 400.0,
        sigma_pair_mv: 0.9,
        sigma_load_mv: 0.4,
        sigma_latch_mv: 0.2,
        sigma_mv: 1.0,
        limit_ua: 100.0,
        integration_gain: 5.0,
        tau_latch_ns: 0.3,
        gate_ns: 0.2,
        decision_ns: 3.0,
    }
}

/// Sizing with one device size in every role, carrying the given predictions
fn sizing_of(predictions: Vec<Prediction>) -> Sizing {
    let n = Mos::new(Device::Nfet, 10.0, 0.5, 1);
    Sizing {
        source: "hand".into(),
        passes: 1,
        constants: CONSTANTS,
        sigma_target_mv: 1.10,
        devices: Devices {
            bias: n,
            pd_switch: n,
            pd_pullup: n,
            nbias_source: n,
            nbias_diode: n,
            park: n,
            tail: n,
            pair: n,
            load: n,
            latch_switch: n,
            latch_limit: n,
            latch_input: n,
            latch_cross_n: n,
            latch_cross_p: n,
            latch_reset: n,
            inverter_n: n,
            inverter_p: n,
            gate_n: n,
            gate_p: n,
        },
        predictions,
        misses: Vec::new(),
    }
}

/// Two offsets whose sample sigma is `sigma` and whose mean is zero
fn samples(sigma: f64) -> Vec<f64> {
    vec![sigma / 2f64.sqrt(), -sigma / 2f64.sqrt()]
}

/// Simulated figures at one corner that agree with `good`, with the preamplifier gain given
fn measured(corner: &str, preamp_gain: f64) -> ComparatorCorner {
    ComparatorCorner {
        corner: corner.into(),
        offset_mv: 0.2,
        decision_ns: 3.0,
        preamp_gain,
        input_ff: 400.0,
    }
}

fn relative(a: f64, b: f64) -> f64 {
    (a / b - 1.0).abs()
}

#[test]
fn design_input_refuses_comparator_values_past_their_bounds() {
    let text = design_text();
    let cases = [
        (
            "sigma_target_mv = 1.10",
            "sigma_target_mv = 1.27",
            "sigma_target_mv = 1.2701",
            "sigma_budget_mv",
        ),
        ("tail_units = 8", "tail_units = 6", "tail_units = 7", "must be even"),
        (
            "strobe_ns = 94.0",
            "strobe_ns = 95.0",
            "strobe_ns = 95.01",
            "after PHI2 rises",
        ),
        (
            "decision_limit_ns = 5.0",
            "decision_limit_ns = 6.0",
            "decision_limit_ns = 6.01",
            "after PHI2 rises",
        ),
    ];

    // Parse each value just inside its bound, then just past it
    for (line, inside, outside, expected) in cases {
        println!("design input with {inside}, then {outside}");
        assert!(text.contains(line), "{line}");
        Design::parse(&text.replace(line, inside)).unwrap();
        let error = Design::parse(&text.replace(line, outside)).unwrap_err();
        println!("  {error}");
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn sizer_meets_the_offset_target_only_within_its_area() {
    let design = design();
    let corners = corner_tables();
    println!("sizing the comparator at three corners");
    let sizing = comparator::size(&design, &corners, &CONSTANTS, "base").unwrap();
    print!("{}", sizing.report());
    let pair = &sizing.devices.pair;
    assert_eq!(
        (pair.w_um, pair.l_um),
        (design.opamp.finger_um, design.comparator.pair_length_um)
    );
    let area = pair.m as f64 * pair.w_um * pair.l_um;

    // Allow exactly the chosen area, then a little less
    println!("sizing again within {area} um2, then within {} um2", area - 0.01);
    let mut exact = design.clone();
    exact.comparator.max_pair_area_um2 = area;
    let same = comparator::size(&exact, &corners, &CONSTANTS, "exact").unwrap();
    assert_eq!(same.devices.pair.m, pair.m);
    let mut short = design.clone();
    short.comparator.max_pair_area_um2 = area - 0.01;
    let error = comparator::size(&short, &corners, &CONSTANTS, "short").unwrap_err();
    println!("  {error}");
    assert!(
        error.contains(&format!("allowed gate area of {} um2", area - 0.01)),
        "{error}"
    );
}

#[test]
fn every_pair_stays_even_over_a_sweep_of_the_tail_current() {
    let design = design();
    let corners = corner_tables();
    let finger_area = design.opamp.finger_um * design.comparator.pair_length_um;
    let mut odd_starts = 0;
    for tail_units in [4, 6, 8, 10, 12] {
        for target in [1.0, 1.1, 1.2] {
            let mut swept = design.clone();
            swept.comparator.tail_units = tail_units;
            swept.comparator.sigma_target_mv = target;
            let sizing = comparator::size(&swept, &corners, &CONSTANTS, "sweep").unwrap();
            let d = &sizing.devices;

            // Count the fingers that the pair's own need alone asks for, before rounding
            let start = ((CONSTANTS.nfet_pair_mv_um / target).powi(2) / finger_area).ceil() as u32;
            println!(
                "tail {tail_units} units, target {target} mV: pair {} fingers (own need {start}), latch input {}, cross {} and {}",
                d.pair.m, d.latch_input.m, d.latch_cross_n.m, d.latch_cross_p.m
            );
            for (name, mos) in [
                ("pair", &d.pair),
                ("latch_input", &d.latch_input),
                ("latch_cross_n", &d.latch_cross_n),
                ("latch_cross_p", &d.latch_cross_p),
            ] {
                assert!(mos.m.is_multiple_of(2), "{name} has {} fingers", mos.m);
            }
            if !start.is_multiple_of(2) {
                odd_starts += 1;
            }
        }
    }
    println!("{odd_starts} of 15 cases start from an odd count");
    assert!(odd_starts > 0);
}

#[test]
fn sizer_refuses_an_odd_latch_pair() {
    let design = design();
    let corners = corner_tables();

    // Size each latch pair one finger either side of its present even count
    for (name, counts) in [("latch_input_fingers", [3, 4, 5]), ("latch_cross_fingers", [1, 2, 3])] {
        for fingers in counts {
            println!("sizing with comparator.{name} = {fingers}");
            let mut changed = design.clone();
            if name == "latch_input_fingers" {
                changed.comparator.latch_input_fingers = fingers;
            } else {
                changed.comparator.latch_cross_fingers = fingers;
            }
            let sized = comparator::size(&changed, &corners, &CONSTANTS, "latch");
            if fingers.is_multiple_of(2) {
                assert!(sized.is_ok(), "{:?}", sized.err());
            } else {
                let error = sized.unwrap_err();
                println!("  {error}");
                assert!(
                    error.contains(&format!("comparator.{name} = {fingers} must be even")),
                    "{error}"
                );
            }
        }
    }
}

#[test]
fn sizer_refuses_a_drop_past_the_tables_and_an_off_grid_length() {
    let design = design();
    let corners = corner_tables();
    for drop in [2.5, 2.6] {
        println!("sizing with a load drop of {drop} V");
        let mut bad = design.clone();
        bad.comparator.load_drop_v = drop;
        let error = comparator::size(&bad, &corners, &CONSTANTS, "drop").unwrap_err();
        println!("  {error}");
        assert!(error.contains("beyond the tables' last VDS"), "{error}");
    }

    // Size a drop just inside the bound, whose whole tail current the load then cannot carry
    let mut inside = design.clone();
    inside.comparator.load_drop_v = 2.49;
    let sizing = comparator::size(&inside, &corners, &CONSTANTS, "inside").unwrap();
    println!("sizing with a load drop of 2.49 V: {:?}", sizing.misses);
    assert!(
        sizing.misses.iter().any(|m| m.contains("whole tail current")),
        "{:?}",
        sizing.misses
    );

    // Refuse a length between the tables' lengths
    let off_grid: [(&str, fn(&mut Design)); 2] = [
        ("pair_length_um", |d| d.comparator.pair_length_um = 1.25),
        ("load_length_um", |d| d.comparator.load_length_um = 1.25),
    ];
    for (name, set) in off_grid {
        println!("sizing with comparator.{name} = 1.25");
        let mut off = design.clone();
        set(&mut off);
        let error = comparator::size(&off, &corners, &CONSTANTS, "off").unwrap_err();
        println!("  {error}");
        let expected = format!("comparator.{name} = 1.25 um is not a length of the gm/ID tables");
        assert!(error.contains(&expected), "{error}");
    }
}

#[test]
fn predicted_offset_follows_the_pair_area_by_hand() {
    let design = design();
    println!("sizing the comparator at three corners with 11.6 and 17.0 mV um");
    let sizing = comparator::size(&design, &corner_tables(), &CONSTANTS, "hand").unwrap();
    assert_eq!(sizing.constants, CONSTANTS);
    let pair = &sizing.devices.pair;
    let by_hand = 11.6 / (pair.m as f64 * pair.w_um * pair.l_um).sqrt();
    for p in &sizing.predictions {
        let sum = (p.sigma_pair_mv.powi(2) + p.sigma_load_mv.powi(2) + p.sigma_latch_mv.powi(2)).sqrt();
        println!(
            "{}: pair {:.4} mV against {by_hand:.4} mV by hand, total {:.4} mV against {sum:.4} mV",
            p.corner, p.sigma_pair_mv, p.sigma_mv
        );
        assert!(relative(p.sigma_pair_mv, by_hand) < 1e-12);
        assert!(relative(p.sigma_mv, sum) < 1e-12);
    }
}

/// Table of a square-law device, the same at every length and VSB, whose VGS axis ends at 3 V
fn square_law_table(k: f64, vt: f64) -> Table {
    let grid = Grid {
        width_um: 10.0,
        lengths_um: vec![1.0, 2.0],
        vds: vec![0.3, 0.8, 1.5, 2.5],
        vsb: vec![0.0, 0.6],
        vgs_step: 0.5,
        vgs_count: 7,
    };
    let mut values = Vec::new();
    for _ in 0..grid.lengths_um.len() * grid.vsb.len() {
        for &vds in &grid.vds {
            for n in 0..grid.vgs_count {
                let overdrive = (grid.vgs(n) - vt).max(0.0);
                let (id, gm) = if vds < overdrive {
                    (k * (overdrive * vds - vds * vds / 2.0), k * vds)
                } else {
                    (k * overdrive * overdrive / 2.0, k * overdrive)
                };
                let gm_id = if id > 0.0 { gm / id } else { 0.0 };
                values.push([id, gm_id, 0.0, 1e-15, 0.2e-15, 1e9, vt]);
            }
        }
    }
    Table {
        device: Device::Pfet,
        corner: "hand".into(),
        grid,
        values,
    }
}

#[test]
fn load_curve_is_exact_for_a_square_law_device() {
    // Hold the device in triode up to 2.5 V
    let (k, vt, vgs) = (20e-6, 0.5, 3.0);
    let curve = LoadCurve::new(&square_law_table(k, vt), 1.0, vgs).unwrap();

    // Compare the quadratic piece against the full-scale values up to 0.8 V
    let overdrive = vgs - vt;
    let (current_scale, slope_scale) = (k * overdrive * overdrive, k * overdrive);
    for v in [0.1, 0.3, 0.55, 0.8] {
        let (current, gds) = curve.current(v);
        println!(
            "square law at {v} V: {current:.4e} A/um, gds {gds:.4e}, gm {:.4e}",
            curve.gm(v)
        );
        assert!((current - k * (overdrive * v - v * v / 2.0)).abs() < 1e-9 * current_scale);
        assert!((gds - k * (overdrive - v)).abs() < 1e-9 * slope_scale);
        assert!((curve.gm(v) - k * v).abs() < 1e-9 * slope_scale);
    }

    // Hold the straight pieces above 0.8 V to the table's points and to a slope that never falls below zero
    for v in [1.5, 2.5] {
        let current = curve.current(v).0;
        println!("square law at {v} V: {current:.4e} A/um on the table's point");
        assert!((current - k * (overdrive * v - v * v / 2.0)).abs() < 1e-9 * current_scale);
    }
    for v in [0.9, 1.2, 2.0, 2.4] {
        assert!(curve.current(v).1 >= 0.0, "gds below zero at {v} V");
    }
}

#[test]
fn load_curve_inverts_its_drop_on_a_real_table() {
    let (corner, dir) = built_tables().into_iter().find(|(c, _)| c.name == "ss_hot").unwrap();
    let table = Table::load(&dir.join(Table::file_name(Device::Pfet, &corner.name))).unwrap();
    let length = design().comparator.load_length_um;
    let curve = LoadCurve::new(&table, length, corner.vdd).unwrap();

    // Hold the curve to the table's own points and the slope at 0.3 V between the two secants
    let point = |vds: f64| table.at_vgs(length, vds, 0.0, corner.vdd).unwrap().id_w;
    let (i1, i2) = (curve.current(0.3).0, curve.current(0.8).0);
    assert!(relative(i1, point(0.3)) < 1e-12 && relative(i2, point(0.8)) < 1e-12);
    let (first, second) = (i1 / 0.3, (i2 - i1) / 0.5);
    let gds = curve.current(0.3).1;
    println!("ss_hot load: gds at 0.3 V {gds:.4e} between secants {first:.4e} and {second:.4e} A/V/um");
    assert!(gds <= first.max(second) && gds >= first.min(second));

    // Find the top of the upper piece
    let top = (80..=250).map(|n| n as f64 / 100.0).fold(0.8, |best, v| {
        if curve.current(v).0 > curve.current(best).0 {
            v
        } else {
            best
        }
    });
    println!(
        "ss_hot load: the curve tops out at {top} V, with gds {:.4e} A/V/um at 2.5 V",
        curve.current(2.5).1
    );

    // Invert the curve at three widths
    for width in [1.0, 7.5, 40.0] {
        for v in [0.05, 0.3, 0.5, 0.8, 1.2, 2.4] {
            let amperes = width * curve.current(v).0;
            let drop = curve
                .drop_for(width, amperes)
                .unwrap_or_else(|| panic!("W {width} um: no drop for the current made at {v} V"));
            let back = curve.current(drop).0 * width;
            println!("W {width} um, {:.3} uA made at {v} V: drop {drop:.6} V", amperes * 1e6);
            assert!(relative(back, amperes) < 1e-9, "{back} A back");
        }
        let beyond = width * curve.current(2.5).0 * 1.001;
        assert!(curve.drop_for(width, beyond).is_none());
    }
}

#[test]
fn worst_takes_the_larger_figure_in_either_order_and_the_first_of_equals() {
    let sigma = |p: &Prediction| p.sigma_mv;
    let low = good("tt");
    let mut high = good("ss_hot");
    high.sigma_mv = low.sigma_mv * 1.0001;
    for order in [[high.clone(), low.clone()], [low.clone(), high.clone()]] {
        let found = comparator::worst(&order, sigma).unwrap();
        println!("worst of {} and {}: {}", order[0].corner, order[1].corner, found.corner);
        assert_eq!(found.corner, "ss_hot");
    }

    // Return the first of equals, and nothing from no corner
    let twin = good("ff_cold");
    assert_eq!(
        comparator::worst(&[low.clone(), twin.clone()], sigma).unwrap().corner,
        "tt"
    );
    assert_eq!(
        comparator::worst(&[twin, low.clone()], sigma).unwrap().corner,
        "ff_cold"
    );
    assert!(comparator::worst(&[], sigma).is_none());

    // Take a NaN as the worst in either order
    let mut garbled = good("ss_hot");
    garbled.sigma_mv = f64::NAN;
    for order in [[garbled.clone(), low.clone()], [low, garbled]] {
        assert_eq!(comparator::worst(&order, sigma).unwrap().corner, "ss_hot");
    }
}

#[test]
fn judge_flags_each_figure_just_past_its_limit_in_both_orders() {
    let design = design();
    let c = &design.comparator;
    let cases: [(&str, fn(&mut Prediction, f64), f64); 3] = [
        ("offset sigma", |p, v| p.sigma_mv = v, c.sigma_target_mv),
        ("decision time", |p, v| p.decision_ns = v, c.decision_limit_ns),
        (
            "the whole tail current drops",
            |p, v| p.full_drop_v = Some(v),
            good("tt").headroom_v,
        ),
    ];

    // Step each figure just above its limit at ss_hot and just below at tt
    for (text, set, limit) in cases {
        let mut above = good("ss_hot");
        set(&mut above, limit * 1.0001);
        let mut below = good("tt");
        set(&mut below, limit * 0.9999);
        for order in [[above.clone(), below.clone()], [below.clone(), above.clone()]] {
            let misses = comparator::judge(&design, &order);
            println!("{text} at {} and {}: {misses:?}", order[0].corner, order[1].corner);
            assert_eq!(misses.len(), 1, "{misses:?}");
            assert!(
                misses[0].starts_with("ss_hot: ") && misses[0].contains(text),
                "{misses:?}"
            );
        }
    }

    // Flag a load that cannot carry the whole tail current
    let mut lost = good("tt");
    lost.full_drop_v = None;
    let misses = comparator::judge(&design, &[lost]);
    assert!(misses.len() == 1 && misses[0].contains("cannot carry"), "{misses:?}");

    // Flag a NaN figure
    let nan_cases: [(&str, fn(&mut Prediction)); 2] = [
        ("offset sigma", |p| p.sigma_mv = f64::NAN),
        ("decision time", |p| p.decision_ns = f64::NAN),
    ];
    for (text, set) in nan_cases {
        let mut p = good("tt");
        set(&mut p);
        let misses = comparator::judge(&design, &[p]);
        println!("judge of a NaN {text}: {misses:?}");
        assert_eq!(misses.len(), 1, "{text}");
    }
}

#[test]
fn missing_or_garbled_inputs_fail() {
    println!("reading tables from an empty folder");
    let corner = locked_corners().remove(0);
    let error = CornerTables::load(&scratch("empty"), &corner, 100.0, 0.0)
        .err()
        .expect("no tables");
    assert!(error.contains("cannot read table"), "{error}");

    println!("reading sizing files that are missing, garbled, cut short or lack a field");
    let missing = scratch("none").join("mx2_comparator.json");
    assert!(Sizing::load(&missing).unwrap_err().contains("run `suitra size` first"));
    let json = sizing_of(vec![good("tt")]).to_json();
    let cases = [
        ("garbled", "{\"source\": 3".to_string(), "invalid type"),
        ("cut", json[..json.len() / 2].to_string(), "EOF"),
        (
            "renamed",
            json.replace("\"sigma_target_mv\"", "\"sigma_goal_mv\""),
            "sigma_target_mv",
        ),
    ];
    for (name, text, expected) in cases {
        let path = scratch(name).join("mx2_comparator.json");
        std::fs::write(&path, text).unwrap();
        let error = Sizing::load(&path).unwrap_err();
        println!("  {name}: {error}");
        assert!(error.contains(expected), "{error}");
    }
    let whole = scratch("whole").join("mx2_comparator.json");
    std::fs::write(&whole, &json).unwrap();
    assert_eq!(Sizing::load(&whole).unwrap(), sizing_of(vec![good("tt")]));

    println!("finding corners that the sizing lacks");
    let sizing = sizing_of(vec![good("ss_hot")]);
    let error = verify::comparator_rows(&sizing, "tt", &[], &samples(1.0)).unwrap_err();
    assert!(error.contains("no prediction at tt"), "{error}");
    let error = verify::comparator_rows(&sizing, "ss_hot", &[measured("ff_cold", 6.5)], &samples(1.0)).unwrap_err();
    assert!(error.contains("no prediction at ff_cold"), "{error}");
    assert!(sizing.input_ff("tt").unwrap_err().contains("no corner tt"));
}

#[test]
fn mean_sigma_matches_a_hand_calculation_and_refuses_bad_samples() {
    println!("mean and sigma of 1, 2, 3, 4 and of -1, 1");
    let (mean, sigma) = verify::mean_sigma(&[1.0, 2.0, 3.0, 4.0]).unwrap();
    assert!((mean - 2.5).abs() < 1e-12 && (sigma - (5.0f64 / 3.0).sqrt()).abs() < 1e-12);
    let (mean, sigma) = verify::mean_sigma(&[-1.0, 1.0]).unwrap();
    assert!(mean.abs() < 1e-12 && (sigma - 2f64.sqrt()).abs() < 1e-12);

    for values in [
        vec![],
        vec![1.0],
        vec![1.0, f64::NAN],
        vec![f64::NAN, 1.0, 2.0],
        vec![1.0, f64::INFINITY],
    ] {
        let error = verify::mean_sigma(&values).unwrap_err();
        println!("  {values:?}: {error}");
        assert!(error.contains("sample"), "{error}");
    }
}

#[test]
fn comparator_rows_hold_the_sigma_and_gain_bars_either_way() {
    let sizing = sizing_of(vec![good("tt"), good("ss_hot")]);
    let p = good("tt");
    let fine = [measured("tt", p.gain), measured("ss_hot", p.gain)];
    let find = |rows: &[verify::Row], figure: &str| {
        rows.iter()
            .find(|r| r.figure == figure && r.corner == "tt")
            .cloned()
            .unwrap()
    };

    // Step the sample sigma just inside and just past its bar, above and below the prediction
    for (factor, missed) in [(1.2999, false), (1.3001, true)] {
        for simulated in [p.sigma_mv * factor, p.sigma_mv / factor] {
            let rows = verify::comparator_rows(&sizing, "tt", &fine, &samples(simulated)).unwrap();
            let row = find(&rows, "offset_sigma");
            println!(
                "sigma {:.4} mV against {:.4} mV: missed {}",
                row.simulated,
                row.predicted,
                row.missed()
            );
            assert_eq!(rows.len(), 10);
            assert!(relative(row.simulated, simulated) < 1e-12);
            assert_eq!(row.missed(), missed);
            assert_eq!(rows.iter().filter(|r| r.missed()).count(), missed as usize);
        }
    }

    // Step the typical corner's preamplifier gain the same way
    for (factor, missed) in [(1.1999, false), (1.2001, true)] {
        for simulated in [p.gain * factor, p.gain / factor] {
            let corners = [measured("tt", simulated), measured("ss_hot", p.gain)];
            let rows = verify::comparator_rows(&sizing, "tt", &corners, &samples(p.sigma_mv)).unwrap();
            let row = find(&rows, "preamp_gain");
            println!(
                "gain {:.4} against {:.4}: missed {}",
                row.simulated,
                row.predicted,
                row.missed()
            );
            assert_eq!(row.missed(), missed);
            assert_eq!(rows.iter().filter(|r| r.missed()).count(), missed as usize);
        }
    }
}

#[test]
fn miss_keys_name_the_comparator_cell() {
    println!("reporting a comparator whose sigma is 1.5 times its prediction");
    let sizing = sizing_of(vec![good("tt")]);
    let rows = verify::comparator_rows(&sizing, "tt", &[measured("tt", 6.5)], &samples(1.5)).unwrap();
    let report = Report { rows };
    print!("{}", report.text());
    assert_eq!(
        report.miss_keys(),
        vec!["suitra:verify:mx2_comparator:offset_sigma".to_string()]
    );
}

const STAND_IN: &str = "tests/cases/behavioural_comparator.sp";

/// Figures that the tests read from a run of the comparator bench
const BENCH_FIGURES: [&str; 6] = [
    "offset_mv",
    "trip_low_mv",
    "trip_high_mv",
    "decision_rise_ns",
    "decision_fall_ns",
    "decision_ns",
];

/// Run the comparator's decision bench at tt on the behavioural comparator with its parameters set
fn run_stand_in(case: &str, params: &[(&str, &str)]) -> Result<BTreeMap<String, Vec<f64>>, String> {
    run_deck("benches/comparator_decision.sp", case, params, &BENCH_FIGURES)
}

/// Run a comparator deck at tt on the behavioural comparator with its parameters set
fn run_deck(
    deck: &str,
    case: &str,
    params: &[(&str, &str)],
    figures: &[&str],
) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let text = std::fs::read_to_string(STAND_IN).unwrap();
    let line = text
        .lines()
        .find(|l| l.starts_with(".param trip_first"))
        .unwrap()
        .to_string();
    let mut values = vec![
        ("trip_first", "0"),
        ("trip_low", "0"),
        ("trip_high", "0"),
        ("rise_product", "1p"),
        ("fall_product", "0.6p"),
        ("forget", "1"),
    ];
    for (name, value) in params {
        let slot = values.iter_mut().find(|(n, _)| n == name).unwrap();
        slot.1 = value;
    }
    let written: Vec<String> = values.iter().map(|(n, v)| format!("{n} = {v}")).collect();
    let text = text.replace(&line, &format!(".param {}", written.join(" ")));
    let views = scratch(&format!("stand_in_{case}")).join("views");
    std::fs::create_dir_all(&views).unwrap();
    std::fs::write(views.join("mx2_comparator.spice"), text).unwrap();
    let expected: Vec<String> = figures.iter().map(|f| f.to_string()).collect();
    println!("running {deck} on the behavioural comparator: {case}");
    bench::run(
        Path::new(deck),
        &common::typical(),
        &bench::views(&views).unwrap(),
        &scratch(&format!("stand_in_{case}")).join("run"),
        &expected,
    )
}

fn run_log(case: &str) -> String {
    std::fs::read_to_string(scratch(&format!("stand_in_{case}")).join("run").join("run.log")).unwrap()
}

/// Trip point of the bench's first search: both ends of +-16 mV, then 11 halvings
fn hand_first(trip: f64) -> f64 {
    let (mut lo, mut hi) = (-16e-3, 16e-3);
    for _ in 0..11 {
        let next = (lo + hi) / 2.0;
        if next > trip {
            hi = next;
        } else {
            lo = next;
        }
    }
    (lo + hi) / 2.0
}

/// Trip point of a search after an opposite decision: 4 halvings of +-0.25 mV about the first
/// trip point, or nothing when every try falls on one side
fn hand_after(centre: f64, trip: f64) -> Option<f64> {
    let (mut lo, mut hi) = (centre - 0.25e-3, centre + 0.25e-3);
    let (mut high, mut low) = (false, false);
    for _ in 0..4 {
        let next = (lo + hi) / 2.0;
        if next > trip {
            hi = next;
            high = true;
        } else {
            lo = next;
            low = true;
        }
    }
    (high && low).then_some((lo + hi) / 2.0)
}

/// Decision time by hand: the stand-in's hold closes as PHI1E passes 1.4 V on its 0.5 ns fall,
/// and D then moves with a time constant of the product over the overdrive to 10% of its new rail
fn hand_decision_ns(product: f64, overdrive: f64, vdd: f64) -> f64 {
    let hold_ns = 0.5 * (vdd / 2.0 - 1.4) / vdd;
    hold_ns + 1e9 * product / overdrive * 10f64.ln()
}

#[test]
fn decisions_are_timed_past_the_trip_point_after_each_opposite_decision() {
    let vdd = common::typical().vdd;
    let (first, low, high) = (0.1e-3, -0.05e-3, 0.2e-3);

    // Make the rising decision the slower, then the falling one
    for (case, rise_product, fall_product) in [("rise_slower", 1e-12, 0.6e-12), ("fall_slower", 0.6e-12, 1e-12)] {
        let figures = run_stand_in(
            case,
            &[
                ("trip_first", "0.1m"),
                ("trip_low", "-0.05m"),
                ("trip_high", "0.2m"),
                ("rise_product", &format!("{rise_product}")),
                ("fall_product", &format!("{fall_product}")),
            ],
        )
        .unwrap();
        let figure = |name: &str| figures[name][0];

        // Hold the three trip points to the hand searches
        let centre = hand_first(first);
        let (after_low, after_high) = (hand_after(centre, low).unwrap(), hand_after(centre, high).unwrap());
        println!(
            "{case}: trip points {:.6}, {:.6} after low, {:.6} after high mV, by hand {:.6}, {:.6}, {:.6}",
            figure("offset_mv"),
            figure("trip_low_mv"),
            figure("trip_high_mv"),
            centre * 1e3,
            after_low * 1e3,
            after_high * 1e3
        );
        assert!((figure("offset_mv") - centre * 1e3).abs() < 1e-5);
        assert!((figure("trip_low_mv") - after_low * 1e3).abs() < 1e-5);
        assert!((figure("trip_high_mv") - after_high * 1e3).abs() < 1e-5);

        // Time each decision at 0.5 mV past the moved trip point, not past the first one
        let timed = [
            (
                "decision_rise_ns",
                rise_product,
                after_low + 0.5e-3 - low,
                centre + 0.5e-3 - low,
            ),
            (
                "decision_fall_ns",
                fall_product,
                high - (after_high - 0.5e-3),
                high - (centre - 0.5e-3),
            ),
        ];
        for (name, product, overdrive, old_overdrive) in timed {
            let hand = hand_decision_ns(product, overdrive, vdd);
            let old = hand_decision_ns(product, old_overdrive, vdd);
            println!(
                "  {name} = {:.4}: by hand {hand:.4} at {:.4} mV of overdrive, {old:.4} at the first trip point's {:.4} mV",
                figure(name),
                overdrive * 1e3,
                old_overdrive * 1e3
            );
            assert!((figure(name) - hand).abs() < 0.02, "{case} {name}");
            assert!((figure(name) - old).abs() > 0.4, "{case} {name}");
        }

        // Report the slower decision in either order
        let slower = figure("decision_rise_ns").max(figure("decision_fall_ns"));
        println!(
            "  decision_ns = {:.4}, the slower being {slower:.4}",
            figure("decision_ns")
        );
        assert_eq!(figure("decision_ns"), slower);
        let expected = if case == "rise_slower" {
            "decision_rise_ns"
        } else {
            "decision_fall_ns"
        };
        assert_eq!(figure("decision_ns"), figure(expected));
    }
}

#[test]
fn search_after_an_opposite_decision_refuses_a_trip_point_out_of_its_reach() {
    // Reach 0.219 mV either way of the first trip point, 0.1016 mV here
    let centre = hand_first(0.1e-3);
    let figures = run_stand_in(
        "inside",
        &[("trip_first", "0.1m"), ("trip_low", "-0.11m"), ("trip_high", "0.31m")],
    )
    .unwrap();
    let (low, high) = (figures["trip_low_mv"][0], figures["trip_high_mv"][0]);
    println!("inside: trip points {low:.6} mV after low, {high:.6} mV after high, set at -0.11 and 0.31 mV");
    assert!((low - hand_after(centre, -0.11e-3).unwrap() * 1e3).abs() < 1e-5);
    assert!((high - hand_after(centre, 0.31e-3).unwrap() * 1e3).abs() < 1e-5);

    // Refuse a trip point just past either end, each in its own search
    for (case, low, high, side) in [
        ("below", "-0.125m", "0.2m", "-1.0 V"),
        ("above", "-0.05m", "0.33m", "1.0 V"),
    ] {
        let error = run_stand_in(case, &[("trip_first", "0.1m"), ("trip_low", low), ("trip_high", high)]).unwrap_err();
        println!("{case}: {error}");
        assert!(error.contains("prints no trip_"), "{error}");
        let log = run_log(case);
        let reason = format!("after the opposite decision of {side} lies beyond 0.219 mV");
        assert!(log.contains(&reason), "{case}");
        assert!(!log.contains("decision_ns ="), "{case}");
    }
}

#[test]
fn missing_or_garbled_bench_output_fails() {
    // Refuse a decision that D does not hold until the next strobe
    let error = run_stand_in("forget", &[("trip_first", "0.1m"), ("forget", "30n")]).unwrap_err();
    println!("forget: {error}");
    assert!(error.contains("prints no trip_"), "{error}");
    let log = run_log("forget");
    assert!(log.contains("Error: D did not hold the opposite decision of -1.0 V"));
    assert!(!log.contains("decision_ns ="));

    // Refuse logs that lack a figure or print one that is not a finite number
    let config = Path::new("signoff/mx2_stage.toml");
    assert_eq!(bench::figures_of(config, "comparator").unwrap(), verify::OFFSET_FIGURES);
    assert_eq!(
        bench::figures_of(config, "comparator_decision").unwrap(),
        ["decision_ns"]
    );
    assert!(verify::DECISION_FIGURES.contains(&"decision_ns"));
    let expected: Vec<String> = verify::DECISION_FIGURES.iter().map(|f| f.to_string()).collect();
    let whole = "offset_mv = 0.1\ntrip_low_mv = 0.1\ntrip_high_mv = 0.1\ndecision_rise_ns = 1.5\n\
                 decision_fall_ns = 1.3\ndecision_ns = 1.5\n";
    let cases = [
        (
            "cut",
            whole.replace("decision_fall_ns = 1.3\ndecision_ns = 1.5\n", ""),
            "prints no decision_",
        ),
        (
            "letters",
            whole.replace("decision_ns = 1.5", "decision_ns = x"),
            "is not a number",
        ),
        (
            "nan",
            whole.replace("decision_rise_ns = 1.5", "decision_rise_ns = nan"),
            "not a finite number",
        ),
        ("empty", String::new(), "prints no"),
    ];
    assert!(bench::parse_figures(whole, &expected, "whole").is_ok());
    for (name, log, reason) in cases {
        let error = bench::parse_figures(&log, &expected, name).unwrap_err();
        println!("  {name}: {error}");
        assert!(error.contains(reason), "{error}");
    }
}

#[test]
fn offset_bench_gives_the_first_search_alone_and_refuses_a_trip_point_out_of_reach() {
    // Print the hand search's trip point on either side of zero, and no decision figure
    for (case, trip) in [("offset_above", 3.1e-3), ("offset_below", -3.1e-3)] {
        let value = format!("{trip}");
        let figures = run_deck(
            "benches/comparator.sp",
            case,
            &[("trip_first", &value), ("trip_low", &value), ("trip_high", &value)],
            &verify::OFFSET_FIGURES,
        )
        .unwrap();
        let printed = figures["offset_mv"][0];
        println!(
            "  trip {:.4} mV: printed {printed:.6} mV, by hand {:.6} mV",
            trip * 1e3,
            hand_first(trip) * 1e3
        );
        assert!((printed - hand_first(trip) * 1e3).abs() < 1e-5, "{case}");
        assert!(!figures.contains_key("decision_ns"), "{case}");
    }

    // Refuse a trip point just past the search's reach of 16 mV
    for (case, trip) in [("offset_far_above", "16.1m"), ("offset_far_below", "-16.1m")] {
        let error = run_deck(
            "benches/comparator.sp",
            case,
            &[("trip_first", trip), ("trip_low", trip), ("trip_high", trip)],
            &verify::OFFSET_FIGURES,
        )
        .unwrap_err();
        println!("  trip {trip}: {error}");
        assert!(error.contains("end of the search"), "{error}");
    }
}
