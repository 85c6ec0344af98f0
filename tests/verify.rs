//! Listed misses, binding rows and the stage sizer's own judgement

use suitra::sizing::stage::{self, Prediction, RowLimits};
use suitra::verify::{self, Bar, Bound, Margin, Report, Row};

fn factor_row(corner: &str, predicted: f64, simulated: f64) -> Row {
    Row {
        cell: "mx2_comparator".into(),
        figure: "offset_sigma".into(),
        unit: "mV".into(),
        corner: corner.into(),
        predicted,
        simulated,
        bar: Bar::Factor(verify::SIGMA_BAR),
    }
}

fn margin(row: &str, bound: Bound, limit: f64, worst: f64) -> Margin {
    Margin {
        row: row.into(),
        unit: "unit".into(),
        bound,
        limit,
        worst,
        at: "ss_hot".into(),
    }
}

#[test]
fn listed_figure_reads_the_worst_and_refuses_a_reason_without_one() {
    for (reason, figure) in [
        ("worst factor 1.311 at tt; the 30 fixed samples read low", 1.311),
        ("worst 0.52 mV at ss_hot", 0.52),
        ("worst 167.0, a stretch row", 167.0),
        ("worst -0.4 ns at ff_cold", -0.4),
    ] {
        let read = verify::listed_figure(reason).unwrap();
        println!("'{reason}' lists {read}");
        assert_eq!(read, figure);
    }
    for reason in [
        "the 30 fixed samples give 0.78 mV (factor 1.31 of 1.30)",
        "worst",
        "worst factor",
        "worst factor abc at tt",
        "worst NaN mV",
        "worst inf mV",
        "",
    ] {
        let error = verify::listed_figure(reason).unwrap_err();
        println!("refused: {error}");
    }
}

#[test]
fn listed_miss_fails_once_it_is_worse_than_its_figure() {
    let listed = "suitra:verify:mx2_comparator:offset_sigma   worst factor 1.311 at tt; the first 30 draws read low\n";

    // Pass at the listed factor and fail just past it
    for (simulated, passes) in [(1.3109, true), (1.311, true), (1.3111, false)] {
        let report = Report {
            rows: vec![factor_row("tt", 1.0, simulated)],
        };
        let problems = verify::check_pending(&report, listed);
        println!("factor {simulated}: {problems:?}");
        assert_eq!(problems.is_empty(), passes, "{simulated}");
    }

    // Take the worst factor of the key whichever corner comes first
    let (mild, bad) = (factor_row("tt", 1.0, 1.2), factor_row("ss_hot", 1.0, 1.35));
    for rows in [vec![mild.clone(), bad.clone()], vec![bad, mild]] {
        let problems = verify::check_pending(&Report { rows }, listed);
        println!("{problems:?}");
        assert_eq!(problems.len(), 1);
        assert!(problems[0].contains("1.3500"), "{}", problems[0]);
    }

    // Refuse a listed miss without its figure, or with a garbled one
    let report = Report {
        rows: vec![factor_row("tt", 1.0, 1.31)],
    };
    for text in [
        "suitra:verify:mx2_comparator:offset_sigma   the 30 samples read low (factor 1.31 of 1.30)\n",
        "suitra:verify:mx2_comparator:offset_sigma   worst factor 1.3x1 at tt\n",
        "suitra:verify:mx2_comparator:offset_sigma\n",
    ] {
        let problems = verify::check_pending(&report, text);
        println!("{problems:?}");
        assert!(problems[0].contains("without its figure"), "{problems:?}");
    }

    // Refuse a miss that is not listed, and a listed row that no longer misses
    let forgotten = verify::check_pending(&report, "suitra:pipeline   not built\n");
    assert!(forgotten[0].contains("not listed"), "{forgotten:?}");
    let met = Report {
        rows: vec![factor_row("tt", 1.0, 1.1)],
    };
    let stale = verify::check_pending(&met, listed);
    assert!(stale[0].contains("no longer misses"), "{stale:?}");
}

#[test]
fn binding_row_miss_fails_unless_listed_with_a_figure_at_least_as_bad() {
    let pending = "mx2_stage:spec:peak_residue   worst 0.981 Vref at tt sample 4\n\
                   mx2_stage:spec:opamp_dc_gain  worst 71.8 dB at ss_hot\n\
                   mx2_stage:spec:supply_current mx2_stage has no layout yet\n";

    // Meet each kind of limit without a row, and miss it just past
    for m in [
        margin("settling_error", Bound::Max, 0.5, 0.4999),
        margin("decision_timing", Bound::Min, 0.0, 0.001),
    ] {
        assert!(verify::check_margins("mx2_stage", &[m], "").is_empty());
    }
    for m in [
        margin("settling_error", Bound::Max, 0.5, 0.5001),
        margin("decision_timing", Bound::Min, 0.0, -0.001),
    ] {
        let problems = verify::check_margins("mx2_stage", &[m], pending);
        println!("{problems:?}");
        assert!(problems[0].contains("not listed"), "{problems:?}");
    }

    // Hold a listed maximum and a listed minimum to their figures
    for (m, passes) in [
        (margin("peak_residue", Bound::Max, 0.98, 0.9809), true),
        (margin("peak_residue", Bound::Max, 0.98, 0.9811), false),
        (margin("opamp_dc_gain", Bound::Min, 72.0, 71.9), true),
        (margin("opamp_dc_gain", Bound::Min, 72.0, 71.7), false),
    ] {
        let problems = verify::check_margins("mx2_stage", &[m.clone()], pending);
        println!("{} at {}: {problems:?}", m.row, m.worst);
        assert_eq!(problems.is_empty(), passes, "{} {}", m.row, m.worst);
    }

    // Refuse a row listed without a figure, another configuration's key, and a worst that is not a number
    let unfigured = verify::check_margins("mx2_stage", &[margin("supply_current", Bound::Max, 1.0, 1.01)], pending);
    assert!(unfigured[0].contains("without its figure"), "{unfigured:?}");
    let elsewhere = verify::check_margins(
        "other_stage",
        &[margin("peak_residue", Bound::Max, 0.98, 0.9809)],
        pending,
    );
    assert!(elsewhere[0].contains("not listed"), "{elsewhere:?}");
    let garbled = verify::check_margins(
        "mx2_stage",
        &[margin("peak_residue", Bound::Max, 0.98, f64::NAN)],
        pending,
    );
    assert!(!garbled.is_empty());
}

fn prediction(corner: &str, supply_ua: f64, settle_ns: f64) -> Prediction {
    Prediction {
        corner: corner.into(),
        opamp_ua: 0.8 * supply_ua,
        comparator_ua: 0.1 * supply_ua,
        bias_ua: 0.05 * supply_ua,
        dynamic_ua: 0.05 * supply_ua,
        supply_ua,
        loop_tau_ns: 9.0,
        step_ns: settle_ns - 2.0,
        switch_ns: 2.0,
        settle_ns,
    }
}

#[test]
fn stage_sizer_names_each_prediction_past_its_row() {
    let limits = RowLimits {
        settling_error_mv: 0.5,
        supply_current_ma: 1.0,
    };

    // Keep quiet just inside both rows and name the corner just past each
    let inside = [prediction("tt", 999.9, 89.9), prediction("ff_cold", 1000.0, 90.0)];
    assert!(stage::judge(&limits, 90.0, &inside).is_empty());
    let supply = [prediction("tt", 999.9, 60.0), prediction("ff_cold", 1000.1, 60.0)];
    let settle = [prediction("ss_hot", 800.0, 90.1), prediction("tt", 800.0, 60.0)];
    for (case, first, second, corner, row) in [
        ("supply", &supply[0], &supply[1], "ff_cold", "supply_current"),
        ("settle", &settle[0], &settle[1], "ss_hot", "settling_error"),
    ] {
        for order in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
            let misses = stage::judge(&limits, 90.0, &order);
            println!("{case}: {misses:?}");
            assert_eq!(misses.len(), 1, "{case}");
            assert!(
                misses[0].starts_with(corner) && misses[0].contains(row),
                "{}",
                misses[0]
            );
        }
    }

    // Count a prediction that is not a number as a miss of both rows
    let garbled = [prediction("tt", f64::NAN, f64::NAN)];
    assert_eq!(stage::judge(&limits, 90.0, &garbled).len(), 2);
}

#[test]
fn stage_row_limits_come_from_the_limits_file() {
    let limits = RowLimits::from_limits(std::path::Path::new("signoff/mx2_stage.limits.toml")).unwrap();
    assert_eq!((limits.settling_error_mv, limits.supply_current_ma), (0.5, 1.0));

    // Refuse a limits file without the supply row, and one that is not there
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("verify");
    std::fs::create_dir_all(&dir).unwrap();
    let short = dir.join("short.limits.toml");
    std::fs::write(
        &short,
        "[[spec]]\nname = \"settling_error\"\nfigure = \"settle.error_mv\"\nmax = 0.5\n",
    )
    .unwrap();
    let error = RowLimits::from_limits(&short).unwrap_err();
    println!("{error}");
    assert!(error.contains("supply_current"), "{error}");
    assert!(RowLimits::from_limits(&dir.join("absent.toml")).is_err());
}

#[test]
fn configuration_name_is_its_name_or_its_stem() {
    assert_eq!(
        verify::config_name(std::path::Path::new("signoff/mx2_stage.toml")).unwrap(),
        "mx2_stage"
    );
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("verify");
    std::fs::create_dir_all(&dir).unwrap();
    for (file, text, expected) in [
        ("named.toml", "name = \"other_stage\"\n", Some("other_stage")),
        ("unnamed.toml", "kind = \"analog\"\n", Some("unnamed")),
        ("garbled.toml", "name = [\n", None),
        ("number.toml", "name = 3\n", None),
    ] {
        let path = dir.join(file);
        std::fs::write(&path, text).unwrap();
        let name = verify::config_name(&path);
        println!("{file}: {name:?}");
        assert_eq!(name.ok().as_deref(), expected, "{file}");
    }
}

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("verify")
        .join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Runner that reads a signoff run in `run`, at the specification's corners
fn reader(run: &std::path::Path) -> verify::Runner {
    reader_of(run, "signoff/mx2_stage.toml".into())
}

/// Runner of another configuration that reads a signoff run in `run`
fn reader_of(run: &std::path::Path, config: std::path::PathBuf) -> verify::Runner {
    verify::Runner {
        config,
        corners: suitra::corners::from_limits(std::path::Path::new("signoff/mx2_stage.limits.toml")).unwrap(),
        cells: Vec::new(),
        out: run.join("own"),
        workers: 1,
        signoff: Some(run.to_path_buf()),
    }
}

/// Write one run's log where signoff keeps it
fn log(run: &std::path::Path, bench: &str, folder: &str, text: &str) {
    let dir = run.join("spec").join(bench).join(folder);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("run.log"), text).unwrap();
}

#[test]
fn signoff_run_gives_each_run_its_own_figures() {
    let run = scratch("signoff_run");
    for (k, corner) in ["tt", "ss_hot", "ff_cold"].iter().enumerate() {
        log(
            &run,
            "settle",
            corner,
            &format!("error_mv = 0.{k}5\nsettle_ns = 6{k}.0\nother = x\n"),
        );
        log(&run, "comparator", corner, &format!("offset_mv = 0.{k}\n"));
    }
    for seed in 1..=verify::SAMPLES {
        log(
            &run,
            "comparator",
            &format!("tt_sample_{seed}"),
            &format!("offset_mv = 1.{seed:02}\n"),
        );
    }

    // Read the corners in order, then the samples after them
    let settle = reader(&run).bench("settle", &["error_mv", "settle_ns"], false).unwrap();
    println!("{settle:?}");
    let labels: Vec<&str> = settle.iter().map(|(l, _)| l.as_str()).collect();
    assert_eq!(labels, ["tt", "ss_hot", "ff_cold"]);
    assert_eq!((settle[1].1["error_mv"], settle[1].1["settle_ns"]), (0.15, 61.0));
    let both = both_config(&run);
    let offsets = reader_of(&run, both).bench("comparator", &["offset_mv"], true).unwrap();
    assert_eq!(offsets.len(), 3 + verify::SAMPLES as usize);
    assert_eq!((offsets[2].0.as_str(), offsets[2].1["offset_mv"]), ("ff_cold", 0.2));
    assert_eq!(
        (offsets[3].0.as_str(), offsets[3].1["offset_mv"]),
        ("tt sample 1", 1.01)
    );
    assert_eq!(offsets.last().unwrap().1["offset_mv"], 1.30);
}

/// Configuration whose comparator bench has a row at the corners and a row over the samples
fn both_config(dir: &std::path::Path) -> std::path::PathBuf {
    let path = dir.join("both.toml");
    std::fs::write(
        &path,
        "include = \"signoff/mx2_stage.limits.toml\"\n\
         [[bench]]\nname = \"comparator\"\ndeck = \"benches/comparator.sp\"\n\
         [[spec]]\nname = \"offset_rows\"\nfigure = \"comparator.offset_mv\"\nmax = 17.5\nsamples = 30\n\
         [[spec]]\nname = \"offset_corners\"\nfigure = \"comparator.offset_mv\"\nmax = 5.0\n",
    )
    .unwrap();
    path
}

#[test]
fn signoff_runs_a_bench_at_the_corners_and_samples_that_its_rows_ask_for() {
    // Corners for rows without samples, samples for rows with them, and both for a bench with both
    let config = std::path::Path::new("signoff/mx2_stage.toml");
    for (bench, runs) in [
        ("settle", (true, false)),
        ("residue", (false, true)),
        ("comparator", (false, true)),
        ("comparator_decision", (true, false)),
    ] {
        assert_eq!(verify::signoff_runs(config, bench).unwrap(), runs, "{bench}");
    }
    let both = both_config(&scratch("signoff_both"));
    assert_eq!(verify::signoff_runs(&both, "comparator").unwrap(), (true, true));

    // Refuse a row whose own corners or combinations verify cannot follow, and a bench with no row
    let dir = scratch("signoff_runs");
    for (file, key) in [("corners.toml", "corners = [\"tt\"]"), ("at.toml", "at = {vdd = 3.0}")] {
        let path = dir.join(file);
        std::fs::write(
            &path,
            format!(
                "[[bench]]\nname = \"settle\"\ndeck = \"benches/settle.sp\"\n\
                 [[spec]]\nname = \"settling_error\"\nfigure = \"settle.error_mv\"\nmax = 0.5\n{key}\n"
            ),
        )
        .unwrap();
        let error = verify::signoff_runs(&path, "settle").unwrap_err();
        println!("{error}");
        assert!(error.contains("cannot tell"), "{error}");
    }
    assert!(verify::signoff_runs(config, "absent").is_err());
}

#[test]
fn signoff_run_refuses_a_missing_or_garbled_figure() {
    let run = scratch("signoff_refusals");
    for corner in ["tt", "ss_hot"] {
        log(&run, "supply", corner, "idd_ma = 0.8\n");
    }

    // A corner without its log, then a log without the figure, a garbled one and a repeated one
    let error = reader(&run).bench("supply", &["idd_ma"], false).unwrap_err();
    println!("{error}");
    assert!(error.contains("ff_cold") && error.contains("no log"), "{error}");
    for (text, says) in [
        ("Error: supply: no figure is printed\n", "prints no idd_ma"),
        ("idd_ma = nan\n", "not a finite number"),
        ("idd_ma = 0.8x\n", "not a number"),
        ("idd_ma = 0.8\nidd_ma = 0.9\n", "printed 2 times"),
    ] {
        log(&run, "supply", "ff_cold", text);
        let error = reader(&run).bench("supply", &["idd_ma"], false).unwrap_err();
        println!("{error}");
        assert!(error.contains(says), "{error}");
    }

    // A bench that the configuration does not have
    let error = reader(&run).bench("absent", &["idd_ma"], false).unwrap_err();
    assert!(error.contains("no bench absent"), "{error}");
}

#[test]
fn signoff_run_that_did_not_judge_a_file_as_it_is_now_is_refused() {
    let run = scratch("signoff_judged");
    let view = run.join("mx2_stage.spice");
    std::fs::write(&view, "* view\n").unwrap();
    let deck = run.join("settle.sp");
    std::fs::write(&deck, "* deck\n").unwrap();
    let files = [view.clone(), deck.clone()];

    // Take sha256sum's figure for a known text
    std::fs::write(run.join("abc.txt"), "abc").unwrap();
    assert_eq!(
        verify::file_hash(&run.join("abc.txt")).unwrap(),
        "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
    );

    // Refuse a run without its report, and a report that is not one
    let error = verify::check_judged(&run, "mx2_stage", &files).unwrap_err();
    assert!(error.contains("no finished signoff run"), "{error}");
    std::fs::write(run.join("report.json"), "verdict OPEN").unwrap();
    let error = verify::check_judged(&run, "mx2_stage", &files).unwrap_err();
    assert!(error.contains("not a signoff report"), "{error}");

    // Accept a report that lists both files with their hashes, and refuse another configuration's
    let report = |view_hash: &str| {
        format!(
            "{{\"name\": \"mx2_stage\", \"inputs\": {{\"{}\": \"{view_hash}\", \"{}\": \"{}\"}}}}",
            view.display(),
            deck.display(),
            verify::file_hash(&deck).unwrap()
        )
    };
    std::fs::write(run.join("report.json"), report(&verify::file_hash(&view).unwrap())).unwrap();
    verify::check_judged(&run, "mx2_stage", &files).unwrap();
    let error = verify::check_judged(&run, "other_stage", &files).unwrap_err();
    assert!(error.contains("not a signoff run of other_stage"), "{error}");

    // Refuse a view changed since the run, a file the run never read, and a report without inputs
    std::fs::write(&view, "* view, changed\n").unwrap();
    let error = verify::check_judged(&run, "mx2_stage", &files).unwrap_err();
    println!("{error}");
    assert!(error.contains("has changed since"), "{error}");
    let unread = run.join("supply.sp");
    std::fs::write(&unread, "* deck\n").unwrap();
    let error = verify::check_judged(&run, "mx2_stage", &[unread]).unwrap_err();
    assert!(error.contains("did not read"), "{error}");
    std::fs::write(run.join("report.json"), "{\"name\": \"mx2_stage\"}").unwrap();
    let error = verify::check_judged(&run, "mx2_stage", &[deck]).unwrap_err();
    assert!(error.contains("lists no inputs"), "{error}");
}
