//! Stage sizing, switch rules and stage bench tests

use std::path::{Path, PathBuf};
use suitra::bench;
use suitra::corners::{self, Corner};
use suitra::design::Design;
use suitra::sizing::stage::{self, OneFinger, Prediction, Sizing};
use suitra::sizing::switches::{self, TimePoint};
use suitra::verify::{self, StageCorner};

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("stage").join(name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn corner(name: &str) -> Corner {
    corners::from_limits(Path::new("signoff/mx2_stage.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|c| c.name == name)
        .unwrap()
}

/// Corner whose one finger times its plate needs `ratio` times the limit
fn point(corner: &str, ratio: f64) -> TimePoint {
    TimePoint {
        corner: corner.into(),
        one_finger_ohm: 1000.0,
        farad: 1e-12,
        limit_s: 1e-9 / ratio,
    }
}

#[test]
fn time_rule_rounds_up_just_past_each_count() {
    for (ratio, fingers) in [(1.999, 2), (2.001, 3), (0.2, 1), (31.99, 32)] {
        let got = switches::fingers_for_time(&[point("tt", ratio)], 32, "case").unwrap();
        println!("{ratio} times the limit with one finger: {got} fingers");
        assert_eq!(got, fingers);
    }

    // Refuse a count just past the largest allowed
    let error = switches::fingers_for_time(&[point("tt", 32.01)], 32, "case").unwrap_err();
    assert!(error.contains("max_fingers"), "{error}");
}

#[test]
fn time_rule_takes_the_worst_corner_in_either_order() {
    let (slow, fast) = (point("ss_hot", 4.2), point("ff_cold", 2.5));
    for points in [vec![slow.clone(), fast.clone()], vec![fast, slow]] {
        let got = switches::fingers_for_time(&points, 32, "case").unwrap();
        println!("{} first: {got} fingers", points[0].corner);
        assert_eq!(got, 5);
    }
}

#[test]
fn time_rule_refuses_a_garbled_corner() {
    let mut cases = Vec::new();
    for value in [f64::NAN, 0.0, -1.0, f64::INFINITY] {
        cases.push(TimePoint {
            one_finger_ohm: value,
            ..point("tt", 1.0)
        });
        cases.push(TimePoint {
            farad: value,
            ..point("tt", 1.0)
        });
        cases.push(TimePoint {
            limit_s: value,
            ..point("tt", 1.0)
        });
    }
    for case in cases {
        let error = switches::fingers_for_time(&[point("ss_hot", 1.0), case.clone()], 32, "case").unwrap_err();
        println!("{case:?}: {error}");
        assert!(error.contains("not a positive number"), "{error}");
    }
    assert!(switches::fingers_for_time(&[], 32, "case")
        .unwrap_err()
        .contains("no corner"));
}

#[test]
fn unity_rule_holds_the_margin_and_the_resistance_just_past_each_bound() {
    let named = |list: &[(&str, f64)]| list.iter().map(|(c, v)| (c.to_string(), *v)).collect::<Vec<_>>();
    let ohms = named(&[("tt", 150.0), ("ss_hot", 300.0)]);
    let margins = named(&[("tt", 50.0), ("ss_hot", 45.0)]);
    assert!(switches::unity_accepts(&margins, 45.0, &ohms, 400.0).unwrap());

    // Fail the margin by a hundredth of a degree at either corner, in either order
    for list in [[("tt", 50.0), ("ss_hot", 44.99)], [("ss_hot", 44.99), ("tt", 50.0)]] {
        assert!(!switches::unity_accepts(&named(&list), 45.0, &ohms, 400.0).unwrap());
    }

    // Fail the resistance cap by a hundredth of an ohm at either corner, in either order
    for list in [[("tt", 150.0), ("ss_hot", 400.01)], [("ss_hot", 400.01), ("tt", 150.0)]] {
        assert!(!switches::unity_accepts(&margins, 45.0, &named(&list), 400.0).unwrap());
    }
    assert!(switches::unity_accepts(&margins, 45.0, &named(&[("ss_hot", 400.0)]), 400.0).unwrap());

    // Refuse a garbled figure or nothing to judge
    for (bad_margins, bad_ohms) in [
        (named(&[("tt", f64::NAN)]), ohms.clone()),
        (margins.clone(), named(&[("tt", f64::NAN)])),
        (margins.clone(), named(&[("tt", 0.0)])),
        (Vec::new(), ohms.clone()),
        (margins.clone(), Vec::new()),
    ] {
        let error = switches::unity_accepts(&bad_margins, 45.0, &bad_ohms, 400.0).unwrap_err();
        println!("{error}");
    }
}

#[test]
fn fewest_fingers_stops_at_the_first_count_that_fits() {
    assert_eq!(switches::fewest_fingers(32, "case", |m| Ok(m >= 3)).unwrap(), 3);
    assert_eq!(switches::fewest_fingers(3, "case", |m| Ok(m >= 3)).unwrap(), 3);
    let error = switches::fewest_fingers(2, "case", |m| Ok(m >= 3)).unwrap_err();
    assert!(error.contains("max_fingers = 2"), "{error}");
    let error = switches::fewest_fingers(32, "case", |_| Err("broken".to_string())).unwrap_err();
    assert_eq!(error, "broken");
}

#[test]
fn one_finger_takes_its_largest_resistance_in_either_order() {
    let measured = |ohms: Vec<(f64, f64)>| OneFinger {
        corner: corner("tt"),
        ohms,
    };
    let volts = [1.0, 1.5, 2.0];
    for ohms in [
        vec![(1.0, 300.0), (1.5, 470.0), (2.0, 1030.0)],
        vec![(2.0, 1030.0), (1.5, 470.0), (1.0, 300.0)],
    ] {
        assert_eq!(measured(ohms).worst(&volts).unwrap(), (2.0, 1030.0));
    }

    // Refuse a voltage that was not measured and a garbled resistance
    let error = measured(vec![(1.0, 300.0), (1.5, 470.0)]).worst(&volts).unwrap_err();
    assert!(error.contains("no switch resistance measured at 2"), "{error}");
    for bad in [f64::NAN, 0.0, -5.0] {
        let error = measured(vec![(1.0, 300.0), (1.5, bad), (2.0, 1030.0)])
            .worst(&volts)
            .unwrap_err();
        assert!(error.contains("not a positive number"), "{error}");
    }
}

/// Stage sizing with one prediction, for the verify rows
fn sizing_with(prediction: Prediction) -> Sizing {
    Sizing {
        source: "case".into(),
        limits: stage::RowLimits {
            settling_error_mv: 0.5,
            supply_current_ma: 1.0,
        },
        window_ns: 90.0,
        switches: Vec::new(),
        drivers: Vec::new(),
        devices: stage::Devices {
            bias: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Pfet, 10.0, 2.0, 2),
            pd_switch: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Pfet, 10.0, 0.5, 1),
            pd_pullup: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Pfet, 2.0, 0.5, 1),
            nbias_source: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Pfet, 10.0, 2.0, 2),
            nbias_diode: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Nfet, 10.0, 2.0, 2),
            park: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Nfet, 2.0, 0.5, 1),
            sink: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Nfet, 10.0, 2.0, 2),
            logic_n: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Nfet, 10.0, 0.5, 1),
            logic_p: suitra::sizing::opamp::Mos::new(suitra::sizing::tables::Device::Pfet, 10.0, 0.5, 2),
        },
        predictions: vec![prediction],
        misses: Vec::new(),
    }
}

fn predicted(corner: &str) -> Prediction {
    Prediction {
        corner: corner.into(),
        opamp_ua: 680.0,
        comparator_ua: 64.0,
        bias_ua: 20.0,
        dynamic_ua: 16.0,
        supply_ua: 800.0,
        loop_tau_ns: 9.0,
        step_ns: 60.0,
        switch_ns: 0.0,
        settle_ns: 60.0,
    }
}

#[test]
fn verify_holds_settling_and_supply_to_their_bars_just_past_each() {
    let sizing = sizing_with(predicted("ss_hot"));
    let run = |settle_ns: f64, idd_ma: f64| {
        verify::stage_rows(
            &sizing,
            &[StageCorner {
                corner: "ss_hot".into(),
                settle_ns,
                error_mv: 0.2,
                idd_ma,
            }],
        )
        .unwrap()
    };
    let missed = |rows: &[verify::Row], figure: &str| rows.iter().find(|r| r.figure == figure).unwrap().missed();

    // Settling time 1.50 either way, supply current 1.10 either way
    assert!(!missed(&run(89.9, 0.8), "settling_time"));
    assert!(missed(&run(90.1, 0.8), "settling_time"));
    assert!(!missed(&run(40.1, 0.8), "settling_time"));
    assert!(missed(&run(39.9, 0.8), "settling_time"));
    assert!(!missed(&run(60.0, 0.8799), "supply_current"));
    assert!(missed(&run(60.0, 0.8801), "supply_current"));
    assert!(!missed(&run(60.0, 0.7273), "supply_current"));
    assert!(missed(&run(60.0, 0.7272), "supply_current"));
    assert!(missed(&run(f64::NAN, 0.8), "settling_time"));

    // Refuse a corner that the sizing does not predict
    let error = verify::stage_rows(
        &sizing,
        &[StageCorner {
            corner: "nokit".into(),
            settle_ns: 60.0,
            error_mv: 0.2,
            idd_ma: 0.8,
        }],
    )
    .unwrap_err();
    assert!(error.contains("no prediction at nokit"), "{error}");
}

#[test]
fn design_and_sizing_files_refuse_missing_or_garbled_input() {
    let text = std::fs::read_to_string("design/mx2_stage.toml").unwrap();
    assert!(Design::parse(&text).is_ok());
    let cases = [
        (text.replace("tau_fraction = 0.1", "tau_fraction = 1.0"), "tau_fraction"),
        (
            text.replace("tau_fraction = 0.1", "tau_fraction = -0.1"),
            "tau_fraction",
        ),
        (text.replace("max_fingers = 32", "max_fingers = 0"), "max_fingers"),
        (
            text.replace("unity_max_ohm = 400.0", "unity_max_ohm = nan"),
            "unity_max_ohm",
        ),
        (text.replace("length_um = 0.5\n", ""), "length_um"),
        (text[..text.find("[switches]").unwrap()].to_string(), "switches"),
    ];
    for (bad, expected) in cases {
        let error = Design::parse(&bad).unwrap_err();
        println!("{expected}: {error}");
        assert!(error.contains(expected), "{error}");
    }

    assert!(Sizing::load(&scratch("none").join("mx2_stage.json"))
        .unwrap_err()
        .contains("run `suitra size` first"));
    let garbled = scratch("garbled").join("mx2_stage.json");
    std::fs::write(&garbled, "{\"source\": \"case\", \"switches\": 3}").unwrap();
    assert!(Sizing::load(&garbled).is_err());
}

#[test]
fn stage_bench_figures_are_the_rows_and_refuse_garbled_logs() {
    let config = Path::new("signoff/mx2_stage.toml");
    for (name, figure) in [("settle", "error_mv"), ("supply", "idd_ma"), ("powerdown", "idd_ua")] {
        let figures = bench::figures_of(config, name).unwrap();
        assert_eq!(figures, vec![figure.to_string()], "{name}");
        let expected = vec![figure.to_string()];
        assert!(bench::parse_figures(&format!("{figure} = 0.2\n"), &expected, name).is_ok());
        for log in [
            String::new(),
            format!("{figure} = nan\n"),
            format!("{figure} = 1e400\n"),
            format!("{figure} = x\n"),
        ] {
            let error = bench::parse_figures(&log, &expected, name).unwrap_err();
            println!("{name} log {log:?}: {error}");
        }
    }
}

#[test]
fn powerdown_refuses_an_ibias_source_left_on() {
    // Leave the IBIAS sink on while PD is high, as design review R9 found: the pin leaves the supply
    let deck = std::fs::read_to_string("benches/powerdown.sp").unwrap();
    let left_on = deck.replace("iib ibias 0 pwl(0 10u 200n 10u 201n 0)", "iib ibias 0 dc 10u");
    assert_ne!(left_on, deck, "the powerdown bench's IBIAS source line changed");
    let path = scratch("powerdown_left_on").join("deck.sp");
    std::fs::write(&path, &left_on).unwrap();
    let cells = bench::views(Path::new("views")).unwrap();
    let dir = scratch("powerdown_left_on").join("run");
    let error = bench::run(&path, &corner("tt"), &cells, &dir, &["idd_ua".to_string()]).unwrap_err();
    println!("{error}");
    assert!(error.contains("prints no idd_ua"), "{error}");
    let log = std::fs::read_to_string(dir.join("run.log")).unwrap();
    let reason = log
        .lines()
        .find(|l| l.contains("leaves the supply"))
        .expect("the bench's reason");
    println!("{reason}");
}

#[test]
fn margin_takes_the_worst_run_in_either_order() {
    use verify::Bound::{Max, Min};
    let named = |list: &[(&str, f64)]| list.iter().map(|(c, v)| (c.to_string(), *v)).collect::<Vec<_>>();

    // Pick the greatest for a maximum and the least for a minimum, whichever comes first
    for list in [[("tt", 0.96), ("ss_hot", 0.97)], [("ss_hot", 0.97), ("tt", 0.96)]] {
        let m = verify::margin("peak_residue", "Vref", Max, 0.98, &named(&list)).unwrap();
        println!("maximum: worst {} at {}, margin {:+.4}", m.worst, m.at, m.margin());
        assert_eq!((m.worst, m.at.as_str()), (0.97, "ss_hot"));
        assert!((m.margin() - 0.01).abs() < 1e-12);
    }
    for list in [[("tt", 89.6), ("ss_hot", 85.0)], [("ss_hot", 85.0), ("tt", 89.6)]] {
        let m = verify::margin("opamp_dc_gain", "dB", Min, 72.0, &named(&list)).unwrap();
        assert_eq!((m.worst, m.at.as_str()), (85.0, "ss_hot"));
        assert!((m.margin() - 13.0).abs() < 1e-12);
    }

    // Turn the margin negative just past each kind of limit
    let m = verify::margin("peak_residue", "Vref", Max, 0.98, &named(&[("tt", 0.9801)])).unwrap();
    assert!(m.margin() < 0.0);
    assert!(verify::margin_text(&[m]).contains("MISSED"));
    let m = verify::margin("decision_timing", "ns", Min, 0.0, &named(&[("tt", -0.001)])).unwrap();
    assert!(m.margin() < 0.0);
    let m = verify::margin("decision_timing", "ns", Min, 0.0, &named(&[("tt", 0.001)])).unwrap();
    assert!(m.margin() > 0.0);
    assert!(!verify::margin_text(&[m]).contains("MISSED"));

    // Refuse a garbled value, a garbled limit and nothing to judge
    for (values, limit) in [
        (named(&[("tt", 0.9), ("ss_hot", f64::NAN)]), 0.98),
        (named(&[("tt", 0.9)]), f64::NAN),
        (Vec::new(), 0.98),
    ] {
        let error = verify::margin("peak_residue", "Vref", Max, limit, &values).unwrap_err();
        println!("{error}");
    }
}

#[test]
fn three_sigma_is_taken_about_the_mean_on_either_side() {
    assert!((verify::three_sigma(0.1, 1.0) - 3.1).abs() < 1e-12);
    assert!((verify::three_sigma(-0.1, 1.0) - 3.1).abs() < 1e-12);
    assert!((verify::three_sigma(0.0, 0.78) - 2.34).abs() < 1e-12);
}
