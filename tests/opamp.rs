//! Op-amp sizing and verify tests

mod common;

use std::path::{Path, PathBuf};
use suitra::corners::{self, Corner};
use suitra::design::Design;
use suitra::sizing::opamp::{self, CornerTables, Prediction, Requirement, Sizing};
use suitra::sizing::tables::{self, Device, Grid};
use suitra::verify::{self, Bar, Report, Row};

fn design() -> Design {
    Design::load(Path::new("design/mx2_stage.toml")).expect("design input")
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("opamp").join(name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn locked_corners() -> Vec<Corner> {
    corners::from_limits(Path::new("signoff/mx2_stage.limits.toml")).unwrap()
}

/// Prediction that meets every target of the design input by a wide margin
fn good(corner: &str) -> Prediction {
    Prediction {
        corner: corner.into(),
        tail_ua: 50.0,
        second_ua: 250.0,
        current_ua: 570.0,
        gm_pair_us: 400.0,
        gm_load_us: 300.0,
        gm_second_us: 3000.0,
        gm_source_us: 2000.0,
        stage1_db: 44.0,
        stage2_db: 44.0,
        dc_gain_db: 88.0,
        gbw_hz: 50e6,
        ugf_hz: 45e6,
        pm_deg: 55.0,
        p2_hz: 80e6,
        nulling_ohm: 400.0,
        unity_switch_ohm: 60.0,
        loop_crossover_hz: 22e6,
        loop_pm_deg: 70.0,
        unity_crossover_hz: 45e6,
        unity_pm_deg: 52.0,
        slew_v_per_us: 40.0,
        settle_ns: 60.0,
        charge_ns: 12.0,
        tail_headroom_v: 0.3,
        first_output_v: 0.93,
    }
}

fn requirement() -> Requirement {
    Requirement {
        corner: "ss_hot".into(),
        beta: 0.48,
        comparator_input_ff: 500.0,
        load_ff: 4900.0,
        step_v: 0.9655,
        error_mv: 0.25,
        window_ns: 85.0,
        v_linear: 0.3,
        pole_ratio: 1.94,
        gbw_hz: 38e6,
        crossover_hz: 17e6,
        tau_ns: 8.5,
        single_pole_ns: 80.0,
        stored_charge_pc: 3.6,
        charge_current_ua: 158.0,
        gm1_us: 340.0,
        gm6_us: 2500.0,
    }
}

#[test]
fn judge_catches_each_target_just_past_its_limit() {
    let design = design();
    let o = &design.opamp;
    let floor = opamp::DC_GAIN_LIMIT_DB + o.gain_margin_db;
    let cases: [(&str, fn(&mut Prediction, f64), f64); 4] = [
        ("DC gain", |p, v| p.dc_gain_db = v, floor),
        ("amplify phase margin", |p, v| p.loop_pm_deg = v, o.amplify_margin_deg),
        ("unity-gain phase margin", |p, v| p.unity_pm_deg = v, o.unity_margin_deg),
        ("settling takes", |p, v| p.settle_ns = v, requirement().window_ns),
    ];
    for (text, set, limit) in cases {
        // Step just inside, then just outside, on the side each target keeps
        let low_is_bad = text != "settling takes";
        let (inside, outside) = if low_is_bad {
            (limit + 0.01, limit - 0.01)
        } else {
            (limit - 0.01, limit + 0.01)
        };
        let mut p = good("tt");
        set(&mut p, inside);
        assert!(
            opamp::judge(&design, &requirement(), &[p.clone()]).is_empty(),
            "{text} inside"
        );
        set(&mut p, outside);
        let misses = opamp::judge(&design, &requirement(), &[p]);
        println!("{text}: {misses:?}");
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains(text), "{misses:?}");
    }
}

#[test]
fn judge_names_the_failing_corner_in_both_orders() {
    let design = design();
    let mut bad = good("ss_hot");
    bad.dc_gain_db = 70.0;
    for order in [vec![good("tt"), bad.clone()], vec![bad.clone(), good("tt")]] {
        let misses = opamp::judge(&design, &requirement(), &order);
        println!("{misses:?}");
        assert_eq!(misses.len(), 1);
        assert!(misses[0].starts_with("ss_hot: DC gain"), "{misses:?}");
    }
}

#[test]
fn verify_factor_is_the_same_either_way_and_holds_its_bar() {
    let row = |predicted: f64, simulated: f64| Row {
        cell: "mx2_opamp".into(),
        figure: "gm_pair".into(),
        unit: "uS".into(),
        corner: "tt".into(),
        predicted,
        simulated,
        bar: Bar::Factor(verify::GM_BAR),
    };
    assert!((row(110.0, 100.0).factor() - row(100.0, 110.0).factor()).abs() < 1e-12);
    assert!(!row(109.99, 100.0).missed());
    assert!(row(110.01, 100.0).missed());
    assert!(!row(100.0, 109.99).missed());
    assert!(row(100.0, 110.01).missed());

    // Refuse a zero, a negative or a NaN figure
    for (p, s) in [(0.0, 100.0), (100.0, -1.0), (f64::NAN, 100.0), (100.0, f64::NAN)] {
        assert!(row(p, s).missed(), "{p} {s}");
    }

    // Only print a figure without a bar
    let printed = Row {
        bar: Bar::Printed,
        ..row(1.0, 1000.0)
    };
    assert!(!printed.missed());
}

#[test]
fn verify_rows_need_every_simulated_figure() {
    let p = good("tt");
    let ac: Vec<(String, f64)> = verify::AC_FIGURES.iter().map(|n| (n.to_string(), 1.0)).collect();
    let gm: Vec<(String, f64)> = ["gm_pair", "gm_load", "gm_second", "gm_source", "idd"]
        .iter()
        .map(|n| (n.to_string(), 1e-4))
        .collect();
    assert_eq!(verify::rows(&p, &ac, &gm).unwrap().len(), 12);
    for missing in 0..ac.len() {
        let mut short = ac.clone();
        let name = short.remove(missing).0;
        let error = verify::rows(&p, &short, &gm).unwrap_err();
        assert!(error.contains(&name), "{error}");
    }
    let error = verify::rows(&p, &ac, &gm[1..]).unwrap_err();
    assert!(error.contains("gm_pair"), "{error}");
}

#[test]
fn verify_holds_every_miss_to_a_pending_row() {
    let miss = Row {
        cell: "mx2_opamp".into(),
        figure: "ugf".into(),
        unit: "MHz".into(),
        corner: "ff_cold".into(),
        predicted: 60.0,
        simulated: 40.0,
        bar: Bar::Factor(verify::GBW_BAR),
    };
    let fine = Row {
        figure: "gm_pair".into(),
        predicted: 100.0,
        simulated: 101.0,
        bar: Bar::Factor(verify::GM_BAR),
        ..miss.clone()
    };
    let report = Report {
        rows: vec![fine.clone(), miss.clone()],
    };
    assert_eq!(report.miss_keys(), vec!["suitra:verify:mx2_opamp:ugf".to_string()]);

    // List the miss, forget it, and list a row that no longer misses
    let listed = "suitra:verify:mx2_opamp:ugf   worst factor 1.5 at ff_cold\n";
    assert!(verify::check_pending(&report, listed).is_empty());
    let forgotten = verify::check_pending(&report, "suitra:size  other\n");
    assert!(forgotten[0].contains("not listed"), "{forgotten:?}");
    let stale = verify::check_pending(&Report { rows: vec![fine] }, listed);
    assert!(stale[0].contains("no longer misses"), "{stale:?}");
}

#[test]
fn sizing_refuses_inputs_it_cannot_use() {
    let design = design();

    // Read tables from a folder that holds none
    let corner = locked_corners().remove(0);
    let error = CornerTables::load(&scratch("empty"), &corner, 60.0, 500.0)
        .err()
        .expect("no tables");
    assert!(error.contains("cannot read table"), "{error}");

    // Refuse a design input without its op-amp section and with a bad value
    let text = std::fs::read_to_string("design/mx2_stage.toml").unwrap();
    let cut = &text[..text.find("[opamp]").unwrap()];
    assert!(Design::parse(cut).unwrap_err().contains("opamp"));
    let bad = text.replace("amplify_margin_deg = 65.0", "amplify_margin_deg = 95.0");
    assert!(Design::parse(&bad).unwrap_err().contains("amplify_margin_deg"));
    let bad = text.replace("decision_ns = 5.0", "decision_ns = 95.0");
    assert!(Design::parse(&bad).unwrap_err().contains("decision_ns"));
    let bad = text.replace("bias_units = 2", "bias_units = 0");
    assert!(Design::parse(&bad).unwrap_err().contains("bias_units"));

    // Refuse a sizing file that is missing or garbled
    assert!(Sizing::load(&scratch("none").join("mx2_opamp.json"))
        .unwrap_err()
        .contains("run `suitra size` first"));
    let garbled = scratch("garbled").join("mx2_opamp.json");
    std::fs::write(&garbled, "{\"source\": 3").unwrap();
    assert!(Sizing::load(&garbled).is_err());
    let _ = design;
}

/// Tables of both devices at the locked corners
fn built_tables() -> Vec<(Corner, PathBuf)> {
    let out = common::locked_tables();
    locked_corners().into_iter().map(|c| (c, out.clone())).collect()
}

#[test]
fn sizing_uses_only_table_lengths_and_meets_its_targets() {
    let design = design();
    let corners: Vec<CornerTables> = built_tables()
        .iter()
        .map(|(c, dir)| CornerTables::load(dir, c, 100.0, 500.0).unwrap())
        .collect();
    let sizing = opamp::size(&design, &corners, "design/mx2_stage.toml").unwrap();
    print!("{}", sizing.report());
    let grid = Grid::standard();
    for (name, mos) in opamp::device_list(&sizing.devices) {
        let table_sized = ![
            "switch_n",
            "switch_p",
            "inverter_n",
            "inverter_p",
            "pd_switch",
            "pd_pullup",
            "park",
            "sense_path",
            "hold",
        ]
        .contains(&name);
        if table_sized {
            assert!(
                grid.lengths_um.iter().any(|l| (l - mos.l_um).abs() < 1e-9),
                "{name} has L = {} um, off the tables",
                mos.l_um
            );
        }
    }
    assert!(sizing.iterations <= opamp::MAX_ITERATIONS);
    assert!(sizing.misses.is_empty(), "{:?}", sizing.misses);

    // Refuse an off-grid length and a slow corner the limits lack
    let mut off = design.clone();
    off.opamp.load_length_um = 1.25;
    let error = opamp::size(&off, &corners, "off").unwrap_err();
    assert!(error.contains("not a length of the gm/ID tables"), "{error}");
    let mut nokit = design.clone();
    nokit.opamp.slow_corner = "nokit".into();
    let error = opamp::size(&nokit, &corners, "nokit").unwrap_err();
    assert!(error.contains("slow_corner nokit"), "{error}");
}

#[test]
fn sizing_follows_the_settling_budget() {
    let design = design();
    let corners: Vec<CornerTables> = built_tables()
        .iter()
        .map(|(c, dir)| CornerTables::load(dir, c, 100.0, 500.0).unwrap())
        .collect();
    let base = opamp::size(&design, &corners, "base").unwrap();

    // Halve the window: the required GBW and the pair's current must rise
    let mut tight = design.clone();
    tight.opamp.settle_ns = 50.0;
    let tight = opamp::size(&tight, &corners, "tight").unwrap();
    println!(
        "GBW {:.1} -> {:.1} MHz, tail {} -> {} units",
        base.requirement.gbw_hz / 1e6,
        tight.requirement.gbw_hz / 1e6,
        base.devices.tail.m,
        tight.devices.tail.m
    );
    assert!(tight.requirement.gbw_hz > 1.5 * base.requirement.gbw_hz);
    assert!(tight.devices.tail.m > base.devices.tail.m);

    // Check gm1 = 2π GBW Cc by hand at the slow corner
    let r = &base.requirement;
    let unit = suitra::sizing::kit_facts::mim_unit_ff("high", 5.0, 5.0).unwrap() * 1e-15;
    let cc = design.opamp.compensation_units as f64 * unit;
    let gm1 = 2.0 * std::f64::consts::PI * r.gbw_hz * cc;
    println!("gm1 by hand {:.1} uS, sizer {:.1} uS", gm1 * 1e6, r.gm1_us);
    assert!((gm1 * 1e6 / r.gm1_us - 1.0).abs() < 1e-6);

    // Check the feedback factor by hand: 29 units over 57 units and the summing node's own parasitic
    let beta = 29.0 * unit / (57.0 * unit + design.opamp.summing_parasitic_ff * 1e-15);
    assert!((beta - r.beta).abs() < 1e-9, "{beta} {}", r.beta);
}

#[test]
fn matched_pair_takes_an_even_count_either_side_of_an_odd_one() {
    use suitra::sizing::opamp::Mos;

    // Split totals either side of 13 plain fingers of 10 um, in counts plain and matched
    for (total, plain_count, matched_count) in [
        (124.0, 12, 12),
        (125.0, 13, 12),
        (130.0, 13, 14),
        (130.975, 13, 14),
        (140.0, 14, 14),
    ] {
        let plain = Mos::fingers(Device::Pfet, total, 1.0, 10.0);
        let pair = Mos::matched_fingers(Device::Pfet, total, 1.0, 10.0);
        println!(
            "{total} um: {} x {} plain, {} x {} matched",
            plain.m, plain.w_um, pair.m, pair.w_um
        );
        assert_eq!((plain.m, pair.m), (plain_count, matched_count), "{total} um");
        assert!((pair.width_um() - total).abs() <= 0.0025 * pair.m as f64, "{total} um");
        assert!((7.0..=15.0).contains(&pair.w_um), "{total} um");
    }

    // Give a total below one finger the least pair of two
    assert_eq!(Mos::matched_fingers(Device::Pfet, 4.0, 1.0, 10.0).m, 2);
}

#[test]
fn input_pair_stays_even_and_at_its_gm_id_over_a_sweep_of_the_tail_current() {
    use suitra::sizing::opamp::Mos;
    let design = design();
    let corners: Vec<CornerTables> = built_tables()
        .iter()
        .map(|(c, dir)| CornerTables::load(dir, c, 100.0, 500.0).unwrap())
        .collect();

    // Step the bias unit, so that the tail moves by whole units around the present 50 uA
    let mut odd_plain = 0;
    for ibias in [7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0] {
        let mut swept = design.clone();
        swept.opamp.ibias_ua = ibias;
        let sizing = opamp::size(&swept, &corners, "sweep").unwrap();
        let pair = sizing.devices.pair;
        let plain = Mos::fingers(Device::Pfet, pair.width_um(), pair.l_um, design.opamp.finger_um);
        let slow = sizing
            .predictions
            .iter()
            .find(|p| p.corner == design.opamp.slow_corner)
            .unwrap();
        let gm_id = slow.gm_pair_us / (slow.tail_ua / 2.0);
        println!(
            "IBIAS {ibias} uA: tail {:.1} uA, pair {} x {}/{} (plain {}), gm/ID {gm_id:.2}, GBW {:.1} MHz for {:.1} MHz",
            slow.tail_ua,
            pair.m,
            pair.w_um,
            pair.l_um,
            plain.m,
            slow.gbw_hz / 1e6,
            sizing.requirement.gbw_hz / 1e6
        );
        assert!(pair.m.is_multiple_of(2), "IBIAS {ibias} uA gives {} fingers", pair.m);
        assert!((7.0..=15.0).contains(&pair.w_um), "IBIAS {ibias} uA");
        assert!((gm_id / design.opamp.pair_gm_id - 1.0).abs() < 0.02, "IBIAS {ibias} uA");
        assert!(slow.gbw_hz >= sizing.requirement.gbw_hz, "IBIAS {ibias} uA");
        if !plain.m.is_multiple_of(2) {
            odd_plain += 1;
        }
    }

    // Cover totals that plain fingering would have split into an odd count
    println!("{odd_plain} of 7 tails would give an odd count by plain fingering");
    assert!(odd_plain > 0);
}

#[test]
fn switch_resistance_halves_with_twice_the_fingers_and_matches_an_ac_run() {
    use suitra::sizing::opamp::Mos;
    let corner = locked_corners().into_iter().find(|c| c.name == "tt").unwrap();
    let gate = |m: u32| {
        (
            Mos::new(Device::Nfet, 10.0, 0.5, m),
            Mos::new(Device::Pfet, 10.0, 0.5, m),
        )
    };
    let (n4, p4) = gate(4);
    let (n8, p8) = gate(8);
    let r4 = suitra::sizing::switches::on_resistance(&corner, &n4, &p4, 1.5, &scratch("switch4")).unwrap();
    let r8 = suitra::sizing::switches::on_resistance(&corner, &n8, &p8, 1.5, &scratch("switch8")).unwrap();
    println!("transmission gate at 1.5 V, tt: {r4:.2} ohm with 4 fingers, {r8:.2} ohm with 8");
    assert!((r4 / r8 - 2.0).abs() < 0.02, "{r4} {r8}");

    // Measure the same gate by the corner of an RC low-pass with 10 pF, in a second simulation
    let dir = scratch("switch_ac");
    let deck = format!(
        "* transmission gate by AC\n{}vdd vdd 0 {}\nva a 0 dc 1.5 ac 1\nxn a vdd b 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 mult=8 m=8\nxp a 0 b vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 mult=8 m=8\ncl b 0 10p\n.control\nset num_threads=1\nac dec 200 1e6 1e11\nmeas ac f3db when vdb(b)=-3.0103\nlet r_ac = 1/(2*pi*f3db*10e-12)\nprint r_ac\n.endc\n.end\n",
        corners::model_header(&corner).unwrap(),
        corner.vdd
    );
    tables::run_ngspice(&dir, &deck, "switch_ac").unwrap();
    let log = std::fs::read_to_string(dir.join("run.log")).unwrap();
    let figures = suitra::bench::parse_figures(&log, &["r_ac".to_string()], "switch_ac").unwrap();
    let r_ac = figures["r_ac"][0];
    println!("AC corner gives {r_ac:.2} ohm against {r8:.2} ohm from the operating point");
    assert!((r_ac / r8 - 1.0).abs() < 0.10, "{r_ac} {r8}");

    // Refuse a node outside the supply
    let error = suitra::sizing::switches::on_resistance(&corner, &n4, &p4, 3.4, &scratch("switch_out")).unwrap_err();
    assert!(error.contains("outside the supply"), "{error}");
}

#[test]
fn bode_reader_refuses_what_it_cannot_plot() {
    let good = " frequency      opamp_gain     opamp_gain     amplify_loop   amplify_loop\n 1.0e+00 3.0e+04 -1.0e+01 5.0e+03 -1.0e+00\n 1.0e+01 3.0e+04 -1.0e+02 5.0e+03 -1.0e+01\n";
    assert_eq!(suitra::doc::plots::read_bode(good, "good").unwrap().len(), 2);
    let cases = [
        ("", "empty"),
        (" frequency a b c d\n 1 2 3 4 5\n 2 3 4 5 6\n", "unexpected columns"),
        (&good[..good.rfind(" 1.0e+01").unwrap()], "fewer than two points"),
        (&good.replace("5.0e+03 -1.0e+01", "5.0e+03x -1.0e+01"), "unreadable"),
        (
            &good.replace("-1.0e+02 5.0e+03 -1.0e+01", "-1.0e+02 5.0e+03"),
            "bad line",
        ),
        (&good.replace("1.0e+01 3.0e+04", "-1.0e+01 3.0e+04"), "bad line"),
    ];
    for (text, expected) in cases {
        let error = suitra::doc::plots::read_bode(text, "case").unwrap_err();
        println!("{expected}: {error}");
        assert!(error.contains(expected), "{error}");
    }
}

/// One-finger resistances of a transmission gate at each corner, over the signal span
fn one_finger(corners: &[Corner], scale: f64) -> Vec<suitra::sizing::stage::OneFinger> {
    corners
        .iter()
        .map(|c| {
            let base = match c.name.as_str() {
                "ss_hot" => 950.0,
                "ff_cold" => 270.0,
                _ => 470.0,
            } * scale;
            suitra::sizing::stage::OneFinger {
                corner: c.clone(),
                ohms: vec![(1.0, 0.55 * base), (1.5, base), (2.0, 2.0 * base)],
            }
        })
        .collect()
}

#[test]
fn unity_switch_takes_the_fewest_fingers_that_keep_the_margin() {
    let design = design();
    let built = built_tables();
    let mut corners: Vec<CornerTables> = built
        .iter()
        .map(|(c, dir)| CornerTables::load(dir, c, f64::NAN, 500.0).unwrap())
        .collect();
    let locked: Vec<Corner> = built.iter().map(|(c, _)| c.clone()).collect();
    for scale in [1.0, 1.6] {
        let measured = one_finger(&locked, scale);
        let (fingers, sizing) = suitra::sizing::stage::size_unity(&design, &mut corners, &measured, "case").unwrap();
        let worst = sizing
            .predictions
            .iter()
            .map(|p| p.unity_pm_deg)
            .fold(f64::INFINITY, f64::min);
        println!("one finger x{scale}: {fingers} fingers, least unity-gain margin {worst:.2} degrees");
        assert!(worst >= design.opamp.unity_margin_deg);

        // One finger fewer must miss the margin or the resistance cap at some corner
        let fewer = fingers - 1;
        assert!(fewer >= 1, "the rule never binds at one finger");
        for (t, m) in corners.iter_mut().zip(&measured) {
            t.unity_switch_ohm = m.worst(&[1.5]).unwrap().1 / fewer as f64;
        }
        let lesser = opamp::size(&design, &corners, "case").unwrap();
        let margin_missed = lesser
            .predictions
            .iter()
            .any(|p| p.unity_pm_deg < design.opamp.unity_margin_deg);
        let ohm_missed = lesser
            .predictions
            .iter()
            .any(|p| p.unity_switch_ohm > design.switches.unity_max_ohm);
        println!("  with {fewer}: margin missed {margin_missed}, resistance cap missed {ohm_missed}");
        assert!(margin_missed || ohm_missed);
    }
}

#[test]
fn stage_switches_take_the_fewest_fingers_within_their_time_limits() {
    let design = design();
    let built = built_tables();
    let mut corners: Vec<CornerTables> = built
        .iter()
        .map(|(c, dir)| CornerTables::load(dir, c, f64::NAN, 0.0).unwrap())
        .collect();
    let locked: Vec<Corner> = built.iter().map(|(c, _)| c.clone()).collect();
    let measured = one_finger(&locked, 1.0);
    let constants = suitra::sizing::comparator::Constants {
        nfet_pair_mv_um: 11.6,
        pfet_pair_mv_um: 17.0,
    };
    let compared = suitra::sizing::comparator::size(&design, &corners, &constants, "case").unwrap();
    for t in corners.iter_mut() {
        t.comparator_input_ff = compared.input_ff(&t.corner.name).unwrap();
    }
    let (unity, sized) = suitra::sizing::stage::size_unity(&design, &mut corners, &measured, "case").unwrap();
    let limits = suitra::sizing::stage::RowLimits {
        settling_error_mv: 0.5,
        supply_current_ma: 1.0,
    };
    let staged = suitra::sizing::stage::size(
        &design, &locked, &measured, unity, &sized, &compared, &corners, &limits, "case",
    )
    .unwrap();
    print!("{}", staged.report());

    // Each timed switch meets its limit at every corner, and one finger fewer misses it at one
    for switch in staged
        .switches
        .iter()
        .filter(|s| s.rule != suitra::sizing::stage::Rule::Margin)
    {
        let m = switch.nfet.m as f64;
        let worst = switch
            .corners
            .iter()
            .map(|c| c.tau_ns / c.limit_ns.unwrap())
            .fold(0.0, f64::max);
        println!("{}: {m} fingers, worst tau over limit {worst:.3}", switch.name);
        assert!(worst <= 1.0, "{}", switch.name);
        if m > 1.0 {
            assert!(
                worst * m / (m - 1.0) > 1.0,
                "{} could use one finger fewer",
                switch.name
            );
        }
    }
    assert_eq!(staged.switch("unity").unwrap().nfet.m, unity);

    // Predict a supply below the specification's 1 mA and a settling time within the window
    for p in &staged.predictions {
        assert!(p.supply_ua > p.opamp_ua && p.supply_ua < 1000.0, "{}", p.corner);
        assert!(p.settle_ns > p.step_ns && p.settle_ns < 90.0, "{}", p.corner);
    }
    assert!(staged.misses.is_empty(), "{:?}", staged.misses);
}
