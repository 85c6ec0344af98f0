//! Loads view tests

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;
use suitra::corners::{self, Corner};
use suitra::design::Design;
use suitra::sizing::{kit_facts, opamp, stage};
use suitra::{bench, netlist};

const LIMITS: &str = "signoff/mx2_stage.limits.toml";

// Changed design input of the re-sized copy
const SETTLE_ERROR_MV: f64 = 0.18;
const C1_UNITS: u32 = 26;
const C2_UNITS: u32 = 30;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("loads").join(name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn fresh(name: &str) -> PathBuf {
    let dir = scratch(name);
    std::fs::remove_dir_all(&dir).unwrap();
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn locked_corners() -> Vec<Corner> {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must be set to run the loads view tests");
    corners::from_limits(Path::new(LIMITS)).unwrap()
}

fn suitra(design: &Path, args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_suitra"))
        .arg("--design")
        .arg(design)
        .args(args)
        .output()
        .unwrap()
}

/// Run `suitra size` on a design input with the given tables
fn size(design: &Path, tables: &Path, out: &Path) -> std::process::Output {
    suitra(
        design,
        &[
            "size",
            "--limits",
            LIMITS,
            "--tables",
            tables.to_str().unwrap(),
            "--out",
            out.to_str().unwrap(),
        ],
    )
}

/// Tables of both devices at the locked corners
fn built_tables() -> PathBuf {
    common::locked_tables()
}

/// Copy of the design input with a tighter settling target and other C1 and C2 counts
fn changed_design_text() -> String {
    let text = std::fs::read_to_string("design/mx2_stage.toml").unwrap();
    let mut table: toml::Table = text.parse().unwrap();
    let mut set = |section: &str, key: &str, value: toml::Value| {
        table[section].as_table_mut().unwrap().insert(key.into(), value);
    };
    set("opamp", "settle_error_mv", toml::Value::Float(SETTLE_ERROR_MV));
    set("capacitors", "c1_units", toml::Value::Integer(C1_UNITS.into()));
    set("capacitors", "c2_units", toml::Value::Integer(C2_UNITS.into()));
    toml::to_string(&table).unwrap()
}

/// Scratch copy sized and netlisted from the changed design input
struct Resized {
    design: PathBuf,
    sizing: PathBuf,
    views: PathBuf,
}

fn resized() -> &'static Resized {
    static BUILD: OnceLock<Resized> = OnceLock::new();
    BUILD.get_or_init(|| {
        let tables = built_tables();
        let dir = fresh("resized");
        let design = dir.join("mx2_stage.toml");
        std::fs::write(&design, changed_design_text()).unwrap();
        let (sizing, views) = (dir.join("sizing"), dir.join("views"));

        // Size and netlist the copy with suitra's own commands
        println!("sizing the changed design input into {}", sizing.display());
        let output = size(&design, &tables, &sizing);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        println!("writing the views into {}", views.display());
        let output = suitra(
            &design,
            &[
                "netlist",
                "--out",
                views.to_str().unwrap(),
                "--sizing",
                sizing.to_str().unwrap(),
            ],
        );
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        Resized { design, sizing, views }
    })
}

/// Element lines of one subcircuit, split into words
struct Subckt {
    lines: Vec<Vec<String>>,
}

/// Element lines of a netlist with continuations joined, outside .control blocks and comments
fn elements(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    let mut control = false;
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with(".control") {
            control = true;
        } else if lower.starts_with(".endc") {
            control = false;
        } else if control || lower.is_empty() || lower.starts_with('*') {
            continue;
        } else if let Some(rest) = lower.strip_prefix('+') {
            let last = out.last_mut().expect("a continuation line follows an element");
            last.push(' ');
            last.push_str(rest);
        } else {
            out.push(lower);
        }
    }
    out
}

/// Every subcircuit of a netlist by its lower-case name
fn subckts(text: &str) -> BTreeMap<String, Subckt> {
    let mut found = BTreeMap::new();
    let mut open: Option<(String, Subckt)> = None;
    for line in elements(text) {
        let words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        if words[0] == ".subckt" {
            open = Some((words[1].clone(), Subckt { lines: Vec::new() }));
        } else if words[0] == ".ends" {
            let (name, cell) = open.take().expect(".ends closes a .subckt");
            found.insert(name, cell);
        } else if let Some((_, cell)) = open.as_mut() {
            cell.lines.push(words);
        }
    }
    found
}

/// Model or subcircuit that an X line instantiates, the last word that sets no parameter
fn model(words: &[String]) -> &str {
    words.iter().rev().find(|w| !w.contains('=')).unwrap()
}

fn field<'a>(words: &'a [String], key: &str) -> Option<&'a str> {
    words.iter().find_map(|w| w.strip_prefix(&format!("{key}=")))
}

/// One kit device reached through the loads view
#[derive(Debug, Clone)]
struct Leaf {
    /// Subcircuit of the loads view that holds the device
    cell: String,
    name: String,
    model: String,
    multiplier: u32,
    w: String,
    l: String,
}

/// Kit devices that a deck draws itself, and those that it reaches through the loads view
fn devices(deck: &str, loads: &BTreeMap<String, Subckt>) -> (Vec<Vec<String>>, Vec<Leaf>) {
    fn expand(cell: &str, loads: &BTreeMap<String, Subckt>, leaves: &mut Vec<Leaf>) {
        for words in &loads[cell].lines {
            let target = model(words);
            if loads.contains_key(target) {
                expand(target, loads, leaves);
            } else {
                assert!(
                    target.starts_with("sky130_fd_pr__"),
                    "{cell} holds {words:?}, not a kit device"
                );
                let multiplier = field(words, "m").unwrap_or_else(|| panic!("{words:?} has no m"));
                leaves.push(Leaf {
                    cell: cell.to_string(),
                    name: words[0].clone(),
                    model: target.to_string(),
                    multiplier: multiplier.parse().unwrap(),
                    w: field(words, "w").unwrap().to_string(),
                    l: field(words, "l").unwrap().to_string(),
                });
            }
        }
    }
    let mut own = Vec::new();
    let mut leaves = Vec::new();
    for line in elements(deck) {
        let words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        if !words[0].starts_with('x') {
            continue;
        }
        let target = model(&words).to_string();
        if loads.contains_key(&target) {
            expand(&target, loads, &mut leaves);
        } else if target.starts_with("sky130_fd_pr__") {
            own.push(words);
        }
    }
    (own, leaves)
}

/// Role of a device of the loads view, such as "input switch nfet" or "C1"
fn role(leaf: &Leaf) -> String {
    if let Some(kind) = leaf.cell.strip_prefix("mx2_").and_then(|c| c.strip_suffix("_switch")) {
        return format!(
            "{kind} switch {}",
            if leaf.model.contains("nfet") { "nfet" } else { "pfet" }
        );
    }
    match (leaf.cell.as_str(), leaf.name.as_str()) {
        ("mx2_capacitors", name) => name[1..3].to_ascii_uppercase(),
        ("mx2_next_input", _) => "next stage's C1 and C2".to_string(),
        ("mx2_comparator_load", _) => "comparator stand-in".to_string(),
        (cell, name) => panic!("{name} of {cell} has no role"),
    }
}

/// Multiplier of every role of a loads view
fn roles(loads: &BTreeMap<String, Subckt>) -> BTreeMap<String, u32> {
    let mut found = BTreeMap::new();
    for cell in loads.keys() {
        let (_, leaves) = devices(&format!("x1 {cell}\n"), loads);
        for leaf in leaves {
            let value = found.entry(role(&leaf)).or_insert(leaf.multiplier);
            assert_eq!(*value, leaf.multiplier, "{} of {cell} differs from its role", leaf.name);
        }
    }
    found
}

/// Roles that a deck must reach through the loads view
fn required(deck: &str) -> Vec<&'static str> {
    let switches = [
        "unity switch nfet",
        "input switch nfet",
        "reference switch nfet",
        "feedback_c2 switch nfet",
        "feedback_c3 switch nfet",
        "c3_sample switch nfet",
    ];
    let plates = ["C1", "C2", "C3"];
    let sample = [
        "unity switch nfet",
        "input switch nfet",
        "c3_sample switch nfet",
        "C1",
        "C2",
        "C3",
    ];
    let output = ["next stage's C1 and C2", "comparator stand-in"];
    let name = Path::new(deck).file_stem().unwrap().to_str().unwrap();
    match name {
        "settle" => [&switches[..], &plates[..]].concat(),
        "opamp_ac" | "residue" | "decision_timing" => {
            [&switches[..], &plates[..], &["comparator stand-in"][..]].concat()
        }
        "noise" => [&switches[..], &plates[..], &output[..]].concat(),
        "opamp_start" | "stuck_state" => sample.to_vec(),
        "supply" | "powerdown" | "startup" | "settle_real_stage" => output.to_vec(),
        "cap_array" | "comparator" | "comparator_decision" | "clamp_idle" | "devices" => Vec::new(),
        _ => panic!("{deck} is a new deck, so list the loads that it must draw"),
    }
}

/// Every deck of benches/ and study/
fn decks() -> Vec<PathBuf> {
    let mut found = Vec::new();
    for folder in ["benches", "study"] {
        for entry in std::fs::read_dir(folder).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_some_and(|x| x == "sp") {
                found.push(path);
            }
        }
    }
    found.sort();
    found
}

/// Subcircuits of the loads view that a composed deck includes
fn included_loads(composed: &str) -> BTreeMap<String, Subckt> {
    let paths: Vec<&str> = composed
        .lines()
        .filter_map(|l| l.strip_prefix(".include "))
        .filter(|p| p.trim().ends_with("/mx2_loads.spice"))
        .collect();
    assert_eq!(paths.len(), 1, "the composed deck includes {paths:?}");
    subckts(&std::fs::read_to_string(paths[0].trim()).unwrap())
}

/// Expected multiplier of each role, from the design input and the sizings of a folder
fn expected_roles(design: &Design, sizing: &Path) -> BTreeMap<String, u32> {
    let staged = stage::Sizing::load(&sizing.join("mx2_stage.json")).unwrap();
    let op = opamp::Sizing::load(&sizing.join("mx2_opamp.json")).unwrap();
    let caps = &design.capacitors;
    let mut expected = BTreeMap::new();
    for kind in netlist::LOAD_SWITCHES {
        let switch = staged.switch(kind).unwrap();
        expected.insert(format!("{kind} switch nfet"), switch.nfet.m);
        expected.insert(format!("{kind} switch pfet"), switch.pfet.m);
    }
    expected.insert("C1".into(), caps.c1_units);
    expected.insert("C2".into(), caps.c2_units);
    expected.insert("C3".into(), caps.c3_units);
    expected.insert("next stage's C1 and C2".into(), caps.c1_units + caps.c2_units);

    // Round the comparator's input at the op-amp's sizing corner by the kit's unit there
    let corner = locked_corners()
        .into_iter()
        .find(|c| c.name == op.requirement.corner)
        .unwrap();
    let unit_ff = kit_facts::mim_unit_ff(&corner.cap, caps.unit_width_um, caps.unit_length_um).unwrap();
    let units = (op.requirement.comparator_input_ff / unit_ff).round() as u32;
    println!(
        "comparator input {:.1} fF at {} over a unit of {unit_ff:.2} fF: {units} units",
        op.requirement.comparator_input_ff, corner.name
    );
    expected.insert("comparator stand-in".into(), units);
    expected
}

#[test]
fn resized_stage_reaches_every_deck_through_its_views() {
    let copy = resized();
    let design = Design::load(&copy.design).unwrap();
    let expected = expected_roles(&design, &copy.sizing);

    // Read the roles of the committed view and of the copy's view
    let committed = roles(&subckts(&std::fs::read_to_string("views/mx2_loads.spice").unwrap()));
    let loads_path = copy.views.join("mx2_loads.spice");
    let built = roles(&subckts(&std::fs::read_to_string(&loads_path).unwrap()));
    println!("{:<26} {:>9} {:>9}", "role", "committed", "re-sized");
    for (role, value) in &expected {
        println!("{role:<26} {:>9} {value:>9}", committed[role]);
    }
    assert_eq!(built, expected, "the re-sized loads view against the design and sizing");

    // Require the changed input to move the counts that it decides
    let moved: Vec<&String> = expected.keys().filter(|r| committed[*r] != expected[*r]).collect();
    println!("moved by the changed input: {moved:?}");
    for role in ["C1", "C2", "unity switch nfet", "feedback_c2 switch nfet"] {
        assert!(moved.iter().any(|m| *m == role), "{role} did not move");
    }

    // Give the decks' guards the copy's ideal gain and carry residue, and let no deck keep the old ratios
    let text = std::fs::read_to_string(&loads_path).unwrap();
    let (c1, c2, c3) = (C1_UNITS, C2_UNITS, design.capacitors.c3_units);
    for line in [
        format!(".param mx2_gain = {{{}/{}}}", c1 + c2, c2 + c3),
        format!(".param mx2_carry = {{{c1}/{}}}", c2 + c3),
    ] {
        println!("{line}");
        assert!(text.lines().any(|l| l == line), "{} lacks {line}", loads_path.display());
    }
    for deck in decks() {
        let text = std::fs::read_to_string(&deck).unwrap();
        for ratio in ["28/29", "56/29", "56*", "28*"] {
            assert!(
                !text.contains(ratio),
                "{} writes the ratio {ratio} itself",
                deck.display()
            );
        }
    }

    // Compose every deck on the copy's views and follow its instances into the loads view
    let cells = bench::views(&copy.views).unwrap();
    let tt = locked_corners().into_iter().find(|c| c.name == "tt").unwrap();
    for deck in decks() {
        let text = std::fs::read_to_string(&deck).unwrap();
        let composed = bench::compose(&text, &tt, &cells).unwrap();
        assert!(
            composed.contains(&format!(
                ".include {}",
                std::fs::canonicalize(&loads_path).unwrap().display()
            )),
            "{} does not include the copy's loads view",
            deck.display()
        );
        let (own, leaves) = devices(&composed, &included_loads(&composed));

        // Allow a deck one test unit of its own and nothing else of the kit
        for words in &own {
            let unit = words[1..].iter().any(|w| w == "mf=1")
                && field(words, "w") == Some("5")
                && field(words, "l") == Some("5");
            assert!(unit, "{} draws {words:?} itself", deck.display());
        }

        // Hold every device reached to the new counts, so none keeps a moved old count
        let mut reached: BTreeMap<String, u32> = BTreeMap::new();
        for leaf in &leaves {
            let role = role(leaf);
            assert_eq!(leaf.multiplier, expected[&role], "{}: {role} {leaf:?}", deck.display());
            let switch = role.contains("switch");
            let size = if switch { ("10", "0.5") } else { ("5", "5") };
            assert_eq!((leaf.w.as_str(), leaf.l.as_str()), size, "{}: {leaf:?}", deck.display());
            reached.insert(role, leaf.multiplier);
        }
        println!(
            "{}: {} kit devices of its own, reaches {reached:?}",
            deck.display(),
            own.len()
        );
        for role in required(&deck.display().to_string()) {
            assert!(reached.contains_key(role), "{} reaches no {role}", deck.display());
        }
    }
}

#[test]
fn committed_loads_view_matches_the_stage_view_and_the_design() {
    // Hold the committed view to the committed stage view's switches and the design input
    let loads = roles(&subckts(&std::fs::read_to_string("views/mx2_loads.spice").unwrap()));
    let stage_view = std::fs::read_to_string("views/mx2_stage.spice").unwrap();
    let stage_cell = subckts(&stage_view);
    let fingers = |device: &str| -> u32 {
        let line = stage_cell["mx2_stage"]
            .lines
            .iter()
            .find(|w| w[0] == device)
            .unwrap_or_else(|| panic!("no {device} in the stage view"));
        field(line, "m").unwrap().parse().unwrap()
    };
    for (role, device) in [
        ("unity switch nfet", "xsupn"),
        ("unity switch pfet", "xsupp"),
        ("input switch nfet", "xsi1pn"),
        ("reference switch nfet", "xsrppn"),
        ("feedback_c2 switch nfet", "xsf2pn"),
        ("feedback_c3 switch nfet", "xsf3pn"),
        ("c3_sample switch nfet", "xszpn"),
    ] {
        println!(
            "{role}: {} in the loads view, {} in the stage view",
            loads[role],
            fingers(device)
        );
        assert_eq!(loads[role], fingers(device), "{role}");
    }
    let design = Design::load(Path::new("design/mx2_stage.toml")).unwrap();
    let caps = &design.capacitors;
    assert_eq!(
        (loads["C1"], loads["C2"], loads["C3"]),
        (caps.c1_units, caps.c2_units, caps.c3_units)
    );
    assert_eq!(loads["next stage's C1 and C2"], caps.c1_units + caps.c2_units);
}

#[test]
fn missing_or_garbled_sizing_fails_the_netlister() {
    let copy = resized();

    // Remove the stage sizing, then garble it, in copies of the sizing folder
    for (case, text) in [
        ("missing", None),
        ("garbled", Some("{\"source\": \"case\", \"switches\": [")),
    ] {
        let dir = fresh(&format!("sizing_{case}"));
        for name in ["mx2_opamp.json", "mx2_comparator.json"] {
            std::fs::copy(copy.sizing.join(name), dir.join(name)).unwrap();
        }
        if let Some(text) = text {
            std::fs::write(dir.join("mx2_stage.json"), text).unwrap();
        }
        let out = dir.join("views");
        let output = suitra(
            &copy.design,
            &[
                "netlist",
                "--out",
                out.to_str().unwrap(),
                "--sizing",
                dir.to_str().unwrap(),
            ],
        );
        let stderr = String::from_utf8_lossy(&output.stderr);
        println!("{case} stage sizing: {}", stderr.trim());
        assert!(!output.status.success());
        assert!(stderr.contains("mx2_stage.json"), "{stderr}");
        assert!(!out.join("mx2_loads.spice").exists());
    }

    // Refuse a sizing without one of the switches, or with a switch of no fingers
    let design = Design::load(&copy.design).unwrap();
    let op = opamp::Sizing::load(&copy.sizing.join("mx2_opamp.json")).unwrap();
    let staged = stage::Sizing::load(&copy.sizing.join("mx2_stage.json")).unwrap();
    assert!(netlist::loads(&design, &op, &staged, 10).is_ok());
    for kind in netlist::LOAD_SWITCHES {
        let mut without = staged.clone();
        without.switches.retain(|s| s.name != kind);
        let error = netlist::loads(&design, &op, &without, 10).unwrap_err();
        println!("without {kind}: {error}");
        assert!(error.contains(&format!("no switch {kind}")), "{error}");
    }
    let mut empty = staged.clone();
    empty
        .switches
        .iter_mut()
        .find(|s| s.name == "reference")
        .unwrap()
        .pfet
        .m = 0;
    let error = netlist::loads(&design, &op, &empty, 10).unwrap_err();
    println!("no fingers: {error}");
    assert!(error.contains("reference switch's pfet 0 fingers"), "{error}");
    let mut narrow = staged.clone();
    narrow
        .switches
        .iter_mut()
        .find(|s| s.name == "input")
        .unwrap()
        .nfet
        .w_um = f64::NAN;
    assert!(netlist::loads(&design, &op, &narrow, 10).is_err());

    // Refuse a comparator input that is not a positive number, or a sizing corner the limits lack
    let corners = locked_corners();
    assert!(netlist::comparator_units(&op, &corners).is_ok());
    for input in [f64::NAN, 0.0, -500.0] {
        let mut bad = op.clone();
        bad.requirement.comparator_input_ff = input;
        let error = netlist::comparator_units(&bad, &corners).unwrap_err();
        println!("comparator input {input}: {error}");
    }
    let mut elsewhere = op.clone();
    elsewhere.requirement.corner = "nokit".into();
    let error = netlist::comparator_units(&elsewhere, &corners).unwrap_err();
    println!("{error}");
    assert!(error.contains("nokit"));
}

#[test]
fn comparator_stand_in_rounds_to_the_nearer_unit() {
    // Put the input just below and just above half a unit past 10 units at the sizing corner
    let corners = locked_corners();
    let op = opamp::Sizing::load(&resized().sizing.join("mx2_opamp.json")).unwrap();
    let corner = corners.iter().find(|c| c.name == op.requirement.corner).unwrap();
    let unit_ff = kit_facts::mim_unit_ff(&corner.cap, 5.0, 5.0).unwrap();
    for (input_ff, units) in [(10.49 * unit_ff, 10), (10.51 * unit_ff, 11), (0.2 * unit_ff, 1)] {
        let mut sized = op.clone();
        sized.requirement.comparator_input_ff = input_ff;
        let found = netlist::comparator_units(&sized, &corners).unwrap();
        println!("{input_ff:.1} fF at {}: {found} units", corner.name);
        assert_eq!(found, units);
    }
}

#[test]
fn sizer_names_a_predicted_supply_past_its_row_and_fails() {
    // Tighten only the settling target, which raises the second stage's current
    let tables = built_tables();
    let dir = fresh("tight_settling");
    let mut table: toml::Table = std::fs::read_to_string("design/mx2_stage.toml")
        .unwrap()
        .parse()
        .unwrap();
    table["opamp"]
        .as_table_mut()
        .unwrap()
        .insert("settle_error_mv".into(), toml::Value::Float(SETTLE_ERROR_MV));
    let design = dir.join("mx2_stage.toml");
    std::fs::write(&design, toml::to_string(&table).unwrap()).unwrap();
    let sizing = dir.join("sizing");
    println!(
        "sizing with settle_error_mv = {SETTLE_ERROR_MV} into {}",
        sizing.display()
    );
    let output = size(&design, &tables, &sizing);

    // Fail, name the corner past the 1 mA row, and leave the report that says so
    let printed = String::from_utf8_lossy(&output.stdout);
    let misses: Vec<&str> = printed.lines().filter(|l| l.starts_with("MISS")).collect();
    println!("{}", misses.join("\n"));
    assert!(
        !output.status.success(),
        "the sizer passed a predicted supply past its row"
    );
    assert!(
        misses
            .iter()
            .any(|l| l.contains("ff_cold") && l.contains("supply_current")),
        "{printed}"
    );
    let report = std::fs::read_to_string(sizing.join("mx2_stage.txt")).unwrap();
    assert!(report.contains("MISS ff_cold: supply_current"), "{report}");
    assert!(!report.contains("Every row"), "{report}");
}
