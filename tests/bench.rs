//! Bench runner tests

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use suitra::bench;
use suitra::corners::{self, Corner};

fn scratch_path(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("bench").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let dir = scratch_path(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Kit root of this machine, which every test here needs
fn pdk_root() -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set to run the bench tests");
    let root = root.trim_end_matches('/').to_string();
    assert!(!root.is_empty(), "PDK_ROOT must name a folder below /");
    root
}

fn tt() -> Corner {
    let all = corners::from_limits(Path::new("signoff/mx2_stage.limits.toml")).unwrap();
    all.into_iter().find(|c| c.name == "tt").unwrap()
}

fn suitra_bench(pdk_root: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_suitra"))
        .args(["bench", "cap_array", "--corner", "tt", "--out"])
        .arg(out)
        .env("PDK_ROOT", pdk_root)
        .output()
        .unwrap()
}

#[test]
fn bench_follows_pdk_root_to_a_linked_kit() {
    let first = pdk_root();

    // Reach the same kit through a second root
    let second = scratch("kit");
    std::os::unix::fs::symlink(Path::new(&first).join("sky130A"), second.join("sky130A")).unwrap();
    let out = scratch("linked");
    println!("running cap_array at tt with PDK_ROOT = {}", second.display());
    let output = suitra_bench(&second, &out);
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    print!("{stdout}");
    assert!(output.status.success(), "{stderr}");
    assert!(
        stdout.lines().any(|l| l.starts_with("c1_over_c2_ppm = ")),
        "no c1_over_c2_ppm in {stdout}"
    );

    // Read the deck from the run folder that the last line names
    let folder = stdout
        .lines()
        .last()
        .and_then(|l| l.strip_prefix("run folder "))
        .expect("the last line names the run folder");
    let init = std::fs::read_to_string(Path::new(folder).join(".spiceinit")).unwrap();
    assert_eq!(init, suitra::corners::SPICEINIT);
    let deck = std::fs::read_to_string(Path::new(folder).join("run.sp")).unwrap();
    assert!(deck.contains(&format!("{}/sky130A/", second.display())), "{deck}");
    assert!(!deck.contains(&format!("{first}/sky130A/")), "{deck}");
}

/// Figure of that name from the "name = value" lines of suitra bench
fn printed(stdout: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let line = stdout
        .lines()
        .find(|l| l.starts_with(&prefix))
        .unwrap_or_else(|| panic!("no {name} in {stdout}"));
    line[prefix.len()..].parse().unwrap()
}

fn suitra_bench_views(views: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_suitra"))
        .args(["bench", "cap_array", "--corner", "tt", "--views"])
        .arg(views)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

#[test]
fn bench_loads_the_views_of_another_folder() {
    pdk_root();

    // Patch a copy of the views with one more unit in C1P
    let views = scratch("patched_views");
    let text = std::fs::read_to_string("views/mx2_cap_array.spice").unwrap();
    let patched = text.replace(
        "XC1P SUMP B1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=28 m=28",
        "XC1P SUMP B1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=29 m=29",
    );
    assert_ne!(patched, text, "the committed view has no C1P line of 28 units");
    std::fs::write(views.join("mx2_cap_array.spice"), patched).unwrap();

    // Run the bench on the committed views and on the patched copy
    println!("running cap_array at tt on views/");
    let committed = suitra_bench_views(Path::new("views"), &scratch("committed_views_out"));
    let committed_out = String::from_utf8_lossy(&committed.stdout).to_string();
    assert!(
        committed.status.success(),
        "{}",
        String::from_utf8_lossy(&committed.stderr)
    );
    println!("running cap_array at tt on {}", views.display());
    let output = suitra_bench_views(&views, &scratch("patched_views_out"));
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    // Expect half a unit of extra C1 in 28, about 17900 ppm
    let before = printed(&committed_out, "c1_over_c2_ppm");
    let after = printed(&stdout, "c1_over_c2_ppm");
    println!("c1_over_c2_ppm: {before} on views/, {after} on the patched copy");
    assert!(before.abs() < 1500.0, "{before}");
    assert!((after - 1e6 / 56.0).abs() < 1500.0, "{after}");

    // Check that the deck loads the patched file and no committed one
    let folder = stdout
        .lines()
        .last()
        .and_then(|l| l.strip_prefix("run folder "))
        .expect("the last line names the run folder");
    let deck = std::fs::read_to_string(Path::new(folder).join("run.sp")).unwrap();
    let patched_path = std::fs::canonicalize(views.join("mx2_cap_array.spice")).unwrap();
    let committed_path = std::fs::canonicalize("views/mx2_cap_array.spice").unwrap();
    assert!(
        deck.contains(&format!(".include {}\n", patched_path.display())),
        "{deck}"
    );
    assert!(!deck.contains(&committed_path.display().to_string()), "{deck}");
}

#[test]
fn bench_on_a_folder_without_views_fails_in_one_line() {
    pdk_root();
    let empty = scratch("no_views");
    let output = suitra_bench_views(&empty, &scratch("no_views_out"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("empty views folder: {stderr}");
    assert!(!output.status.success());
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(
        stderr.contains(&format!("{} holds no .spice view", empty.display())),
        "{stderr}"
    );

    // Refuse a folder that does not exist
    let missing = empty.join("nokit");
    let output = suitra_bench_views(&missing, &scratch("missing_views_out"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("missing views folder: {stderr}");
    assert!(!output.status.success());
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(
        stderr.contains(&format!("cannot list {}", missing.display())),
        "{stderr}"
    );
}

#[test]
fn bench_without_a_kit_fails_in_one_line() {
    pdk_root();
    let empty = scratch("empty_kit");
    let output = suitra_bench(&empty, &scratch("no_kit"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("empty PDK_ROOT: {stderr}");
    assert!(!output.status.success());
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("PDK_ROOT holds no sky130A combined models"), "{stderr}");
}

#[test]
fn unknown_benches_and_corners_are_refused() {
    let config = Path::new("signoff/mx2_stage.toml");
    assert_eq!(bench::figures_of(config, "cap_array").unwrap(), ["c1_over_c2_ppm"]);
    assert_eq!(
        bench::deck_of(config, "cap_array").unwrap(),
        Path::new("benches/cap_array.sp")
    );
    for error in [
        bench::figures_of(config, "nokit").unwrap_err(),
        bench::deck_of(config, "nokit").unwrap_err(),
        bench::corner_of(config, "nokit").unwrap_err(),
    ] {
        println!("{error}");
        assert!(error.contains("nokit") && !error.contains('\n'), "{error}");
    }
}

#[test]
fn corners_are_found_in_the_configuration_or_its_limits_file() {
    let own = bench::corner_of(Path::new("signoff/mx2_devices.toml"), "ss_hot").unwrap();
    let included = bench::corner_of(Path::new("signoff/mx2_stage.toml"), "ss_hot").unwrap();
    println!("{own:?}");
    assert_eq!((own.process.as_str(), own.vdd, own.temp), ("ss", 3.0, 85.0));
    assert_eq!(
        (own.process, own.vdd, own.temp),
        (included.process, included.vdd, included.temp)
    );
    let error = bench::corner_of(Path::new("signoff/mx2_devices.toml"), "nokit").unwrap_err();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn figures_are_read_strictly() {
    let expected = vec!["c1_over_c2_ppm".to_string(), "unit_ff".to_string()];
    let good = "Circuit: * mx2_cap_array capacitance bench\n\
                Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
                unit_ff = 5.304500e+01\n\
                c1_over_c2_ppm = -1.234567e+02\n\
                tdelay              =  1.500000e-09 targ=  2.500000e-09 trig=  1.000000e-09\n";
    let figures = bench::parse_figures(good, &expected, "good").unwrap();
    println!("good log: {figures:?}");
    assert_eq!(figures["c1_over_c2_ppm"], [-123.4567]);
    assert_eq!(figures["tdelay"], [1.5e-9]);
    assert!(!figures.contains_key("Doing analysis at TEMP"));

    // Keep both values of a figure printed twice
    let twice = format!("{good}c1_over_c2_ppm = 2.5\n");
    let figures = bench::parse_figures(&twice, &expected, "twice").unwrap();
    assert_eq!(figures["c1_over_c2_ppm"], [-123.4567, 2.5]);

    // Refuse a missing, a garbled and a nan figure
    let missing = good.replace("unit_ff", "unit_pf");
    let garbled = good.replace("-1.234567e+02", "12x4");
    let nan = good.replace("-1.234567e+02", "nan");
    for (run, log, words) in [
        ("missing", missing, "no unit_ff"),
        ("garbled", garbled, "12x4"),
        ("nan", nan, "NaN"),
    ] {
        let error = bench::parse_figures(&log, &expected, run).unwrap_err();
        println!("{run}: {error}");
        assert!(error.starts_with(&format!("{run}: ")), "{error}");
        assert!(error.contains(words) && !error.contains('\n'), "{error}");
    }
}

#[test]
fn compose_replaces_the_deck_own_models_and_cells() {
    pdk_root();
    let deck = "* composed bench\n\
                .lib /nowhere/sky130.lib.spice tt\n\
                \x20 .LIB /nowhere/sky130.lib.spice ff\n\
                .include ../views/dropped_view.spice\n\
                \t.inc dropped_inc.spice\n\
                r1 a 0 1k\n\
                .end\n";
    let view = PathBuf::from("views/mx2_cap_array.spice");
    let text = bench::compose(deck, &tt(), &[view.clone()]).unwrap();
    println!("{text}");

    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[0], "* composed bench");
    assert!(!text.contains("/nowhere/") && !text.contains("dropped_"), "{text}");
    assert!(!lines
        .iter()
        .any(|l| l.trim_start().to_ascii_lowercase().starts_with(".lib")));
    assert!(lines.contains(&".param vdd=3.3"));
    let absolute = std::fs::canonicalize(&view).unwrap();
    assert!(
        lines.contains(&format!(".include {}", absolute.display()).as_str()),
        "{text}"
    );
    assert!(lines.contains(&"r1 a 0 1k") && lines.last() == Some(&".end"));
}

#[test]
fn no_committed_file_names_the_kit_root() {
    let root = pdk_root();
    let output = Command::new("git")
        .args(["ls-files", "-z"])
        .output()
        .expect("git must be on this machine to list the committed files");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let mut count = 0;
    let mut naming = Vec::new();
    for name in output.stdout.split(|&b| b == 0).filter(|n| !n.is_empty()) {
        let path = String::from_utf8_lossy(name).to_string();
        let bytes = std::fs::read(&path).unwrap_or_else(|e| panic!("cannot read committed file {path}: {e}"));
        if bytes.windows(root.len()).any(|w| w == root.as_bytes()) {
            naming.push(path);
        }
        count += 1;
    }
    println!("searched {count} committed files for the kit root");
    assert!(count > 0, "git lists no files");
    assert!(naming.is_empty(), "these files name the kit root: {naming:?}");
}

#[test]
fn one_value_refuses_a_missing_or_repeated_figure() {
    let log = "a = 1.5\nb = 2\nb = 3\n";
    let figures = suitra::bench::parse_figures(log, &[], "run").unwrap();
    assert_eq!(suitra::bench::one(&figures, "a", "run").unwrap(), 1.5);
    let repeated = suitra::bench::one(&figures, "b", "run").unwrap_err();
    assert!(repeated.contains("printed 2 times"), "{repeated}");
    let missing = suitra::bench::one(&figures, "c", "run").unwrap_err();
    assert!(missing.contains("prints no c"), "{missing}");
}

/// Run a stand-in deck with these control lines after a short transient, through the bench runner at tt
fn run_stand_in(name: &str, control: &str) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let dir = scratch(name);
    let deck = dir.join("deck.sp");
    let text = format!(
        "* {name} stand-in deck\n\
         v1 a 0 pulse(0 1 10n 1n 1n 10n 40n)\n\
         r1 a 0 1k\n\
         .control\n\
         set num_threads=1\n\
         tran 0.1n 100n\n\
         {control}\
         .endc\n\
         .end\n"
    );
    std::fs::write(&deck, text).unwrap();
    bench::run(&deck, &tt(), &[], &dir.join("run"), &["figure".to_string()])
}

#[test]
fn runs_with_an_ngspice_error_are_void() {
    pdk_root();
    let print = "let figure = 1\nprint figure\n";

    // Keep a clean run, and one whose failed measure no other line reads, as signoff does
    for (case, control) in [
        ("clean", print.to_string()),
        ("unread_measure", format!("meas tran late when v(a)=5 rise=1\n{print}")),
    ] {
        let figures = run_stand_in(case, &control).unwrap();
        println!("{case}: figure = {:?}", figures["figure"]);
        assert_eq!(figures["figure"], [1.0], "{case}");
    }
    let log = std::fs::read_to_string(scratch_path("unread_measure").join("run").join("run.log")).unwrap();
    assert!(
        log.contains("Error: measure  late"),
        "the unread measure did not fail: {log}"
    );

    // Void every run whose log holds an error, although ngspice exits 0 and the figure is printed
    let read_in_let = "meas tran late when v(a)=5 rise=1\nlet twice = late*2\n";
    let read_in_if = "meas tran late when v(a)=5 rise=1\nif late gt 0\n  echo late\nend\n";
    let refusal = "echo \"Error: stand-in: the input is out of range, so no figure is printed\"\n";
    for (case, control, line) in [
        (
            "missing_vector",
            format!("let sum = nowhere + 1\n{print}"),
            "Error: RHS \"nowhere + 1\" invalid",
        ),
        (
            "measure_read_in_let",
            format!("{read_in_let}{print}"),
            "Error: RHS \"late*2\" invalid",
        ),
        (
            "measure_read_in_if",
            format!("{read_in_if}{print}"),
            "vector late is not available",
        ),
        (
            "unknown_command",
            format!("tarn 0.1n 100n\n{print}"),
            "tarn: no such command available in ngspice",
        ),
        (
            "refusal_with_figure",
            format!("{refusal}{print}"),
            "Error: stand-in: the input is out of range",
        ),
        (
            "refusal",
            refusal.to_string(),
            "Error: stand-in: the input is out of range",
        ),
    ] {
        let error = run_stand_in(case, &control).unwrap_err();
        println!("{case}: {error}");
        assert!(error.contains("the run is void"), "{case}: {error}");
        assert!(error.contains(line), "{case}: {error}");
        assert!(!error.contains('\n'), "{case}: {error}");
        let missing = error.contains("and the log prints no figure");
        assert_eq!(missing, case == "refusal", "{case}: {error}");
    }
}

#[test]
fn voiding_lines_pass_a_failed_measure_own_report() {
    let log = "error_mv = 2.5e-01\n\
               Error: measure  late  when(WHEN) : out of interval\n\
               \x20meas tran late when v(a)=5 rise=1 failed!\n\
               Warning: singular matrix:  check node a\n\
               Note: Starting dynamic gmin stepping\n";
    let kept = bench::voiding_lines(log);
    println!("kept log: {kept:?}");
    assert!(kept.is_empty(), "{kept:?}");

    // Void each kind of line once, however often it is printed
    let void = "ERROR: internal\n\
                  Error on line 4 : r2 a b\n\
                Error on line 4 : r2 a b\n\
                tran simulation(s) aborted\n\
                Warning from checkvalid: vector late is not available or has zero length.\n\
                tarn: no such command available in ngspice\n";
    let lines = bench::voiding_lines(void);
    println!("void log: {lines:?}");
    assert_eq!(
        lines,
        [
            "ERROR: internal",
            "Error on line 4 : r2 a b",
            "tran simulation(s) aborted",
            "Warning from checkvalid: vector late is not available or has zero length.",
            "tarn: no such command available in ngspice",
        ]
    );
}
