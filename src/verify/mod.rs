//! Predicted against simulated figures of the sized schematic

pub mod settle_study;
pub mod stuck_study;

use crate::bench;
use crate::corners::Corner;
use crate::design::Design;
use crate::sizing::comparator;
use crate::sizing::opamp::{Prediction, Sizing, CELL_NAME};
use crate::sizing::stage;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Factor bar of a transconductance
pub const GM_BAR: f64 = 1.10;

/// Factor bar of a unity-gain or crossover frequency
pub const GBW_BAR: f64 = 1.30;

/// Factor bar of the comparator's offset sigma over its mismatch samples
pub const SIGMA_BAR: f64 = 1.30;

/// Factor bar of the comparator's preamplifier gain
pub const PREAMP_GAIN_BAR: f64 = 1.20;

/// Factor bar of the stage's settling time
pub const SETTLE_BAR: f64 = 1.50;

/// Factor bar of the stage's supply current
pub const SUPPLY_BAR: f64 = 1.10;

/// Mismatch samples of the comparator, as many as the specification's row draws
pub const SAMPLES: u32 = 30;

/// Benches of the configuration whose figures verify compares
pub const BENCHES: [&str; 8] = [
    "opamp_ac",
    "comparator",
    "comparator_decision",
    "settle",
    "supply",
    "residue",
    "decision_timing",
    "startup",
];

/// Figures of the comparator's offset bench that verify reads, at the corners and over the samples
pub const OFFSET_FIGURES: [&str; 1] = ["offset_mv"];

/// Figures of the comparator's decision bench that verify reads, at the corners
pub const DECISION_FIGURES: [&str; 3] = ["decision_ns", "decision_rise_ns", "decision_fall_ns"];

/// Figures of the preamplifier deck
pub const GAIN_FIGURES: [&str; 2] = ["preamp_gain", "input_ff"];

/// Figures of the opamp_ac bench that verify compares
pub const AC_FIGURES: [&str; 7] = [
    "dc_gain_db",
    "ugf_hz",
    "pm_deg",
    "loop_crossover_hz",
    "loop_pm_deg",
    "unity_crossover_hz",
    "unity_pm_deg",
];

/// How a simulated figure is held against its prediction
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bar {
    /// Within this factor either way
    Factor(f64),
    /// Only printed, with the difference
    Printed,
    /// Only printed, with the factor
    FactorPrinted,
}

/// One compared figure at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub figure: String,
    pub unit: String,
    pub corner: String,
    pub predicted: f64,
    pub simulated: f64,
    pub bar: Bar,
}

impl Row {
    /// Factor between the two figures, at least 1, or infinity if either is not positive
    pub fn factor(&self) -> f64 {
        if self.predicted > 0.0 && self.simulated > 0.0 {
            (self.predicted / self.simulated).max(self.simulated / self.predicted)
        } else {
            f64::INFINITY
        }
    }

    pub fn missed(&self) -> bool {
        match self.bar {
            Bar::Factor(bar) => !(self.factor() <= bar),
            Bar::Printed | Bar::FactorPrinted => false,
        }
    }

    fn line(&self) -> String {
        let (judged, verdict) = match self.bar {
            Bar::Factor(bar) => (
                format!("{:>8.3} of {bar:.2}", self.factor()),
                if self.missed() { "MISS" } else { "ok" },
            ),
            Bar::Printed => (
                format!("{:>+8.2} {:<5}", self.simulated - self.predicted, self.unit),
                "",
            ),
            Bar::FactorPrinted => (format!("{:>8.3}", self.factor()), ""),
        };
        format!(
            "{:<15} {:<22} {:<8} {:>12.4} {:>12.4} {:<6} {judged:<16} {verdict}\n",
            self.cell, self.figure, self.corner, self.predicted, self.simulated, self.unit
        )
    }
}

/// Every compared row of a run, with the pending keys of its misses
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub rows: Vec<Row>,
}

impl Report {
    /// Pending key of each figure that misses its bar at one corner or more
    pub fn miss_keys(&self) -> Vec<String> {
        let mut keys: Vec<String> = self
            .rows
            .iter()
            .filter(|r| r.missed())
            .map(|r| format!("suitra:verify:{}:{}", r.cell, r.figure))
            .collect();
        keys.sort();
        keys.dedup();
        keys
    }

    pub fn text(&self) -> String {
        let mut out = format!(
            "{:<15} {:<22} {:<8} {:>12} {:>12} {:<6} {:<16}\n",
            "cell", "figure", "corner", "predicted", "simulated", "unit", "factor or diff"
        );
        for row in &self.rows {
            out += &row.line();
        }
        out
    }
}

/// Rows of one corner from the bench's figures and the operating point's transconductances
pub fn rows(prediction: &Prediction, ac: &[(String, f64)], gm: &[(String, f64)]) -> Result<Vec<Row>, String> {
    let get = |list: &[(String, f64)], name: &str| -> Result<f64, String> {
        list.iter()
            .find(|(n, _)| n == name)
            .map(|(_, v)| *v)
            .ok_or_else(|| format!("{}: no simulated {name}", prediction.corner))
    };
    let p = prediction;
    let table: [(&str, &str, f64, f64, Bar); 12] = [
        (
            "supply_current",
            "uA",
            p.current_ua,
            get(gm, "idd")? * 1e6,
            Bar::Printed,
        ),
        (
            "gm_pair",
            "uS",
            p.gm_pair_us,
            get(gm, "gm_pair")? * 1e6,
            Bar::Factor(GM_BAR),
        ),
        (
            "gm_load",
            "uS",
            p.gm_load_us,
            get(gm, "gm_load")? * 1e6,
            Bar::Factor(GM_BAR),
        ),
        (
            "gm_second",
            "uS",
            p.gm_second_us,
            get(gm, "gm_second")? * 1e6,
            Bar::Factor(GM_BAR),
        ),
        (
            "gm_source",
            "uS",
            p.gm_source_us,
            get(gm, "gm_source")? * 1e6,
            Bar::Factor(GM_BAR),
        ),
        ("dc_gain", "dB", p.dc_gain_db, get(ac, "dc_gain_db")?, Bar::Printed),
        (
            "ugf",
            "MHz",
            p.ugf_hz / 1e6,
            get(ac, "ugf_hz")? / 1e6,
            Bar::Factor(GBW_BAR),
        ),
        ("phase_margin", "deg", p.pm_deg, get(ac, "pm_deg")?, Bar::Printed),
        (
            "loop_crossover",
            "MHz",
            p.loop_crossover_hz / 1e6,
            get(ac, "loop_crossover_hz")? / 1e6,
            Bar::Factor(GBW_BAR),
        ),
        (
            "loop_phase_margin",
            "deg",
            p.loop_pm_deg,
            get(ac, "loop_pm_deg")?,
            Bar::Printed,
        ),
        (
            "unity_crossover",
            "MHz",
            p.unity_crossover_hz / 1e6,
            get(ac, "unity_crossover_hz")? / 1e6,
            Bar::Factor(GBW_BAR),
        ),
        (
            "unity_phase_margin",
            "deg",
            p.unity_pm_deg,
            get(ac, "unity_pm_deg")?,
            Bar::Printed,
        ),
    ];
    Ok(table
        .into_iter()
        .map(|(figure, unit, predicted, simulated, bar)| Row {
            cell: CELL_NAME.into(),
            figure: figure.into(),
            unit: unit.into(),
            corner: p.corner.clone(),
            predicted,
            simulated,
            bar,
        })
        .collect())
}

/// Deck that prints the operating-point transconductance of the key devices
pub fn operating_point_deck(design: &Design) -> String {
    let probe = |instance: &str, device: &str| format!("@m.xop.xcore.{instance}.msky130_fd_pr__{device}[gm]");
    let mut deck = String::from("* mx2_opamp operating point for suitra verify\n");
    deck += &format!(
        "vvdd VDD 0 {{vdd}}\nvvcm VCM 0 {}\niib IBIAS 0 {}u\nvpd PD 0 0\nvphi1 PHI1 0 0\nvphi2 PHI2 0 {{vdd}}\n",
        design.stage.vcm_v, design.opamp.ibias_ua
    );

    // Close the loop at DC, as the bench's inductors do
    deck += "xop INP INN OUTP OUTN VCM PHI1 PHI2 PD IBIAS VDD 0 mx2_opamp\nvfp OUTP INN 0\nvfn OUTN INP 0\n";
    deck += ".control\nset num_threads=1\nop\n";
    for (name, instance, device) in [
        ("gm_pair", "xm1", "pfet_g5v0d10v5"),
        ("gm_load", "xm3", "nfet_g5v0d10v5"),
        ("gm_second", "xm6p", "nfet_g5v0d10v5"),
        ("gm_source", "xm7p", "pfet_g5v0d10v5"),
    ] {
        deck += &format!("let {name} = {}\nprint {name}\n", probe(instance, device));
    }
    deck += "let idd = abs(i(vvdd))\nprint idd\n";
    deck += ".endc\n.end\n";
    deck
}

/// Rows of the op-amp at every corner: opamp_ac from the runner and the operating point of its own
pub fn opamp(design: &Design, sizing: &Sizing, runner: &Runner) -> Result<Vec<Row>, String> {
    let gm_names = ["gm_pair", "gm_load", "gm_second", "gm_source", "idd"];
    let op_deck = runner.out.join("operating_point.sp");
    crate::write_text(&op_deck, &operating_point_deck(design))?;
    let ac = runner.bench("opamp_ac", &AC_FIGURES, false)?;
    let gm = runner.own(&op_deck, &gm_names, false)?;

    let mut all = Vec::new();
    for ((corner, ac), (_, gm)) in ac.iter().zip(&gm) {
        let prediction = sizing
            .predictions
            .iter()
            .find(|p| p.corner == *corner)
            .ok_or_else(|| format!("the sizing has no prediction at {corner}"))?;
        let pairs = |values: &BTreeMap<String, f64>| values.iter().map(|(k, v)| (k.clone(), *v)).collect::<Vec<_>>();
        all.extend(rows(prediction, &pairs(ac), &pairs(gm))?);
    }
    Ok(all)
}

/// Mean and sample standard deviation of the offsets of the mismatch samples
pub fn mean_sigma(values: &[f64]) -> Result<(f64, f64), String> {
    if values.len() < 2 {
        return Err(format!("a sigma needs two samples or more, not {}", values.len()));
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        return Err(format!("a sample's offset is {bad}, not a finite number"));
    }
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    let variance = values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0);
    Ok((mean, variance.sqrt()))
}

/// Simulated figures of the comparator at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct ComparatorCorner {
    pub corner: String,
    pub offset_mv: f64,
    pub decision_ns: f64,
    pub preamp_gain: f64,
    pub input_ff: f64,
}

/// Rows of the comparator: offset sigma at the typical corner, then gain, input and decision time at each corner
pub fn comparator_rows(
    sizing: &comparator::Sizing,
    typical: &str,
    corners: &[ComparatorCorner],
    samples: &[f64],
) -> Result<Vec<Row>, String> {
    let predicted = |name: &str| {
        sizing
            .predictions
            .iter()
            .find(|p| p.corner == name)
            .ok_or_else(|| format!("the comparator sizing has no prediction at {name}"))
    };
    let row = |figure: &str, unit: &str, corner: &str, predicted: f64, simulated: f64, bar: Bar| Row {
        cell: comparator::CELL_NAME.into(),
        figure: figure.into(),
        unit: unit.into(),
        corner: corner.into(),
        predicted,
        simulated,
        bar,
    };
    let (mean, sigma) = mean_sigma(samples)?;
    let p = predicted(typical)?;
    let mut rows = vec![
        row("offset_sigma", "mV", typical, p.sigma_mv, sigma, Bar::Factor(SIGMA_BAR)),
        row("offset_mean", "mV", typical, 0.0, mean, Bar::Printed),
    ];
    for c in corners {
        let p = predicted(&c.corner)?;
        rows.push(row(
            "preamp_gain",
            "",
            &c.corner,
            p.gain,
            c.preamp_gain,
            Bar::Factor(PREAMP_GAIN_BAR),
        ));
        rows.push(row(
            "input_capacitance",
            "fF",
            &c.corner,
            p.input_ff,
            c.input_ff,
            Bar::FactorPrinted,
        ));
        rows.push(row(
            "decision_time",
            "ns",
            &c.corner,
            p.decision_ns,
            c.decision_ns,
            Bar::FactorPrinted,
        ));
        rows.push(row("offset_nominal", "mV", &c.corner, 0.0, c.offset_mv, Bar::Printed));
    }
    Ok(rows)
}

/// Deck that prints the preamplifier's differential gain at 1 kHz and its input capacitance per side at 1 MHz
pub fn gain_deck(design: &Design) -> String {
    let mut deck = String::from("* mx2_comparator preamplifier for suitra verify\n");
    deck += &format!(
        "vvdd VDD 0 {{vdd}}\nvpd PD 0 0\niib IBIAS 0 {}u\nvphi PHI1E 0 {{vdd}}\n",
        design.opamp.ibias_ua
    );
    deck += &format!(
        "vip INP 0 dc {vcm} ac 0.5\nvin INN 0 dc {vcm} ac -0.5\n",
        vcm = design.stage.vcm_v
    );
    deck += "xdut INP INN PHI1E D DB PD IBIAS VDD 0 mx2_comparator\n";

    // Take the input capacitance from the current that each input source delivers
    deck += ".control\nset num_threads=1\nac dec 10 1k 1Meg\n";
    deck += "let gain = mag(v(xdut.prep) - v(xdut.pren))\nmeas ac preamp_gain find gain at=1k\n";
    deck += "let cin = -imag(i(vip))/(2*pi*frequency*0.5)*1e15\nmeas ac input_ff find cin at=1Meg\n";
    deck += ".endc\n.end\n";
    deck
}

/// Rows of the comparator: its bench at every corner and over the samples, and its preamplifier deck
pub fn comparator(design: &Design, sizing: &comparator::Sizing, runner: &Runner) -> Result<Vec<Row>, String> {
    let typical = typical_corner(&runner.corners)?.name.clone();
    let gain = runner.out.join("preamplifier.sp");
    crate::write_text(&gain, &gain_deck(design))?;

    // Take the offsets at the corners and over the samples, the decisions at the corners, and run the preamplifier deck
    let runs = runner.bench("comparator", &OFFSET_FIGURES, true)?;
    let decisions = runner.bench("comparator_decision", &DECISION_FIGURES, false)?;
    let gains = runner.own(&gain, &GAIN_FIGURES, false)?;
    let found: Vec<ComparatorCorner> = runs
        .iter()
        .zip(&decisions)
        .zip(&gains)
        .map(|(((corner, figures), (_, decision)), (_, gain))| ComparatorCorner {
            corner: corner.clone(),
            offset_mv: figures["offset_mv"],
            decision_ns: decision["decision_ns"],
            preamp_gain: gain["preamp_gain"],
            input_ff: gain["input_ff"],
        })
        .collect();
    let samples: Vec<f64> = runs[runner.corners.len()..]
        .iter()
        .map(|(_, f)| f["offset_mv"])
        .collect();
    comparator_rows(sizing, &typical, &found, &samples)
}

/// Figures of the settle and supply benches at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct StageCorner {
    pub corner: String,
    pub settle_ns: f64,
    pub error_mv: f64,
    pub idd_ma: f64,
}

/// Rows of the stage at every corner: settling time and supply current against their bars
pub fn stage_rows(sizing: &stage::Sizing, corners: &[StageCorner]) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for c in corners {
        let p = sizing.prediction(&c.corner)?;
        let row = |figure: &str, unit: &str, predicted: f64, simulated: f64, bar: Bar| Row {
            cell: stage::CELL_NAME.into(),
            figure: figure.into(),
            unit: unit.into(),
            corner: c.corner.clone(),
            predicted,
            simulated,
            bar,
        };
        rows.push(row(
            "settling_time",
            "ns",
            p.settle_ns,
            c.settle_ns,
            Bar::Factor(SETTLE_BAR),
        ));
        rows.push(row(
            "supply_current",
            "mA",
            p.supply_ua / 1000.0,
            c.idd_ma,
            Bar::Factor(SUPPLY_BAR),
        ));
    }
    Ok(rows)
}

/// Rows of the settle and supply benches at every corner, and their figures
pub fn stage(sizing: &stage::Sizing, runner: &Runner) -> Result<(Vec<Row>, Vec<StageCorner>), String> {
    let settled = runner.bench("settle", &["error_mv", "settle_ns"], false)?;
    let supplied = runner.bench("supply", &["idd_ma"], false)?;
    let found: Vec<StageCorner> = settled
        .into_iter()
        .zip(supplied)
        .map(|((corner, settle), (_, supply))| StageCorner {
            corner,
            settle_ns: settle["settle_ns"],
            error_mv: settle["error_mv"],
            idd_ma: supply["idd_ma"],
        })
        .collect();
    Ok((stage_rows(sizing, &found)?, found))
}

/// One value of each figure of each run, labelled by corner or sample
pub type Figures = Vec<(String, BTreeMap<String, f64>)>;

/// Runs of verify at the corners of the specification, and over its mismatch samples at the typical corner
#[derive(Debug, Clone)]
pub struct Runner {
    /// Sign-off configuration whose [[bench]] entries name the decks
    pub config: PathBuf,
    pub corners: Vec<Corner>,
    /// SPICE views that verify's own runs load
    pub cells: Vec<PathBuf>,
    /// Folder of verify's own runs, each in a folder of its own
    pub out: PathBuf,
    pub workers: usize,
    /// Folder of a finished signoff run whose logs give the figures of the configuration's benches
    pub signoff: Option<PathBuf>,
}

/// One run of a bench: its label, corner, seed and folder name
struct Planned {
    label: String,
    corner: Corner,
    seed: Option<u32>,
    folder: String,
}

impl Runner {
    /// The corners, then the samples at the typical corner if asked, named as signoff names their folders
    fn planned(&self, samples: bool) -> Result<Vec<Planned>, String> {
        let mut runs: Vec<Planned> = self
            .corners
            .iter()
            .map(|c| Planned {
                label: c.name.clone(),
                corner: c.clone(),
                seed: None,
                folder: c.name.clone(),
            })
            .collect();
        if samples {
            let typical = typical_corner(&self.corners)?;
            for seed in 1..=SAMPLES {
                runs.push(Planned {
                    label: format!("{} sample {seed}", typical.name),
                    corner: typical.clone(),
                    seed: Some(seed),
                    folder: format!("{}_sample_{seed}", typical.name),
                });
            }
        }
        Ok(runs)
    }

    /// Figures of a bench of the configuration, read from the signoff run where it made the run, else simulated here
    pub fn bench(&self, name: &str, figures: &[&str], samples: bool) -> Result<Figures, String> {
        let deck = bench::deck_of(&self.config, name)?;
        let Some(run) = &self.signoff else {
            return self.simulate(&deck, name, figures, self.planned(samples)?);
        };

        // Read each run that signoff made, and simulate the rest, such as the corners of a row with samples
        let (corners, sampled) = signoff_runs(&self.config, name)?;
        let planned = self.planned(samples)?;
        let (read, own): (Vec<Planned>, Vec<Planned>) =
            planned
                .into_iter()
                .partition(|p| if p.seed.is_some() { sampled } else { corners });
        println!(
            "verify: {name}, {} runs from the signoff run in {} and {} of its own",
            read.len(),
            run.display(),
            own.len()
        );
        let expected: Vec<String> = figures.iter().map(|f| f.to_string()).collect();
        let mut values = Vec::new();
        for planned in read {
            let dir = run.join("spec").join(name).join(&planned.folder);
            let place = dir.display().to_string();
            let log = std::fs::read_to_string(dir.join("run.log"))
                .map_err(|e| format!("{place}: the signoff run has no log of this run ({e})"))?;
            let found = bench::parse_figures(&log, &expected, &place)?;
            values.push((planned.label, one_each(&found, figures, &place)?));
        }
        if !own.is_empty() {
            values.extend(self.simulate(&deck, name, figures, own)?);
        }

        // Give the runs in the planned order, the corners first
        let order = self.planned(samples)?;
        values.sort_by_key(|(label, _)| order.iter().position(|p| p.label == *label));
        Ok(values)
    }

    /// Figures of one of verify's own decks, always simulated here
    pub fn own(&self, deck: &Path, figures: &[&str], samples: bool) -> Result<Figures, String> {
        let name = deck
            .file_stem()
            .map(|s| s.to_string_lossy().to_string())
            .ok_or_else(|| format!("{} has no file name", deck.display()))?;
        self.simulate(deck, &name, figures, self.planned(samples)?)
    }

    fn simulate(&self, deck: &Path, name: &str, figures: &[&str], planned: Vec<Planned>) -> Result<Figures, String> {
        let jobs: Vec<bench::Job> = planned
            .iter()
            .map(|p| bench::Job {
                deck: deck.to_path_buf(),
                corner: p.corner.clone(),
                seed: p.seed,
                dir: self.out.join(format!("{name}_{}", p.folder)),
            })
            .collect();
        println!("verify: {name} in {} runs on {} workers", jobs.len(), self.workers);
        let expected: Vec<String> = figures.iter().map(|f| f.to_string()).collect();
        let results = bench::run_all(&jobs, &self.cells, &expected, self.workers);
        let mut values = Vec::new();
        for ((p, job), result) in planned.into_iter().zip(&jobs).zip(results) {
            let run = job.dir.display().to_string();
            values.push((p.label, one_each(&result?, figures, &run)?));
        }
        Ok(values)
    }
}

/// Runs that signoff makes of a bench: at the corners when a row without samples judges one of its
/// figures, and over the samples when a row with samples does
pub fn signoff_runs(config: &Path, bench: &str) -> Result<(bool, bool), String> {
    let (mut corners, mut samples) = (false, false);
    for row in bench::rows_of(config, bench)? {
        let name = row.get("name").and_then(|v| v.as_str()).unwrap_or("?");
        for key in ["corners", "at"] {
            if row.contains_key(key) {
                return Err(format!(
                    "{}: row {name} sets {key}, so verify cannot tell which runs of {bench} signoff makes",
                    config.display()
                ));
            }
        }
        if row.contains_key("samples") {
            samples = true;
        } else {
            corners = true;
        }
    }
    Ok((corners, samples))
}

/// The one value of each figure of a run
fn one_each(found: &BTreeMap<String, Vec<f64>>, figures: &[&str], run: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut one = BTreeMap::new();
    for figure in figures {
        one.insert(figure.to_string(), bench::one(found, figure, run)?);
    }
    Ok(one)
}

/// SHA-256 of a file in hexadecimal, as signoff records its inputs
pub fn file_hash(path: &Path) -> Result<String, String> {
    use sha2::{Digest, Sha256};
    let bytes = std::fs::read(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|b| format!("{b:02x}")).collect())
}

/// Refuse a signoff run of another configuration, or one that did not judge each file as it is now
///
/// signoff's report.json lists every input of the run by its path from the project's root with
/// its SHA-256, so a view or deck changed since the run, or one that the run never read, is refused.
pub fn check_judged(run: &Path, name: &str, files: &[PathBuf]) -> Result<(), String> {
    let report = run.join("report.json");
    let text = std::fs::read_to_string(&report)
        .map_err(|e| format!("{}: no finished signoff run to read ({e})", report.display()))?;
    let value: serde_json::Value =
        serde_json::from_str(&text).map_err(|e| format!("{}: not a signoff report ({e})", report.display()))?;
    if value.get("name").and_then(|n| n.as_str()) != Some(name) {
        return Err(format!("{}: not a signoff run of {name}", report.display()));
    }
    let inputs = value
        .get("inputs")
        .and_then(|i| i.as_object())
        .ok_or_else(|| format!("{}: the report lists no inputs", report.display()))?;
    for file in files {
        let key = file.display().to_string();
        let recorded = inputs.get(&key).and_then(|h| h.as_str()).ok_or_else(|| {
            format!(
                "the signoff run in {} did not read {key}; run signoff again",
                run.display()
            )
        })?;
        if file_hash(file)? != recorded {
            return Err(format!(
                "{key} has changed since the signoff run in {}; run signoff again",
                run.display()
            ));
        }
    }
    Ok(())
}

/// Typical corner of the limits file, where the mismatch samples are drawn
fn typical_corner(corners: &[Corner]) -> Result<&Corner, String> {
    corners
        .iter()
        .find(|c| c.process == "tt")
        .ok_or_else(|| "the limits file has no typical corner to draw the mismatch samples at".to_string())
}

/// Side of a row's limit
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bound {
    Min,
    Max,
}

/// Margin of one row to its limit at its worst run
#[derive(Debug, Clone, PartialEq)]
pub struct Margin {
    pub row: String,
    pub unit: String,
    pub bound: Bound,
    pub limit: f64,
    pub worst: f64,
    pub at: String,
}

impl Margin {
    /// Distance to the limit, negative when the row is missed
    pub fn margin(&self) -> f64 {
        match self.bound {
            Bound::Min => self.worst - self.limit,
            Bound::Max => self.limit - self.worst,
        }
    }
}

/// Worst of a row's values against its limit: the least for a minimum, the greatest for a maximum
pub fn margin(row: &str, unit: &str, bound: Bound, limit: f64, values: &[(String, f64)]) -> Result<Margin, String> {
    if !limit.is_finite() {
        return Err(format!("{row}: the limit is {limit}"));
    }
    let mut worst: Option<(f64, &str)> = None;
    for (at, value) in values {
        if !value.is_finite() {
            return Err(format!("{row}: the value at {at} is {value}, not a number"));
        }
        let worse = match (bound, worst) {
            (_, None) => true,
            (Bound::Min, Some((w, _))) => *value < w,
            (Bound::Max, Some((w, _))) => *value > w,
        };
        if worse {
            worst = Some((*value, at));
        }
    }
    let (worst, at) = worst.ok_or_else(|| format!("{row}: no value to judge"))?;
    Ok(Margin {
        row: row.to_string(),
        unit: unit.to_string(),
        bound,
        limit,
        worst,
        at: at.to_string(),
    })
}

/// Table of the margins
pub fn margin_text(margins: &[Margin]) -> String {
    let mut out = format!(
        "{:<22} {:>10} {:>12} {:<16} {:>10} {:<6}\n",
        "row", "limit", "worst", "at", "margin", "unit"
    );
    for m in margins {
        let limit = match m.bound {
            Bound::Min => format!(">= {}", m.limit),
            Bound::Max => format!("<= {}", m.limit),
        };
        out += &format!(
            "{:<22} {:>10} {:>12.4} {:<16} {:>+10.4} {:<6}{}\n",
            m.row,
            limit,
            m.worst,
            m.at,
            m.margin(),
            m.unit,
            if m.margin() < 0.0 { " MISSED" } else { "" }
        );
    }
    out
}

/// 3-sigma figure of the comparator's offset about its mean: the farther of mean - 3 sigma and mean + 3 sigma from zero
pub fn three_sigma(mean: f64, sigma: f64) -> f64 {
    mean.abs() + 3.0 * sigma
}

/// Key and reason of every row of signoff/pending
pub fn pending_rows(pending: &str) -> Vec<(String, String)> {
    pending
        .lines()
        .filter_map(|line| {
            let line = line.trim();
            let key = line.split_whitespace().next()?;
            Some((key.to_string(), line[key.len()..].trim().to_string()))
        })
        .collect()
}

/// Keys of signoff/pending that start with `suitra:verify:`
pub fn pending_keys(pending: &str) -> Vec<String> {
    pending_rows(pending)
        .into_iter()
        .map(|(key, _)| key)
        .filter(|k| k.starts_with("suitra:verify:"))
        .collect()
}

/// Figure that a pending row lists for its miss
///
/// The reason starts with "worst", then "factor" for a factor bar, then the number, as in
/// "worst factor 1.311 at tt" or "worst 0.52 mV at ss_hot".
pub fn listed_figure(reason: &str) -> Result<f64, String> {
    let mut words = reason.split_whitespace();
    if words.next() != Some("worst") {
        return Err(format!(
            "the reason '{reason}' does not start with 'worst' and its figure"
        ));
    }
    let mut token = words.next().unwrap_or("");
    if token == "factor" {
        token = words.next().unwrap_or("");
    }
    let number = token.trim_end_matches([',', ';', ':']);
    match number.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!(
            "the reason '{reason}' gives '{token}' for its worst figure, not a number"
        )),
    }
}

/// Misses without a pending row, listed misses worse than their figure, and pending rows without a miss
pub fn check_pending(report: &Report, pending: &str) -> Vec<String> {
    let rows = pending_rows(pending);
    let misses = report.miss_keys();
    let mut problems = Vec::new();
    for key in &misses {
        let Some((_, reason)) = rows.iter().find(|(k, _)| k == key) else {
            problems.push(format!("{key} misses its bar but is not listed in signoff/pending"));
            continue;
        };

        // Hold the miss to the factor that its row lists
        let worst = report
            .rows
            .iter()
            .filter(|r| format!("suitra:verify:{}:{}", r.cell, r.figure) == *key)
            .map(Row::factor)
            .fold(f64::NEG_INFINITY, f64::max);
        match listed_figure(reason) {
            Err(error) => problems.push(format!("{key} is listed without its figure: {error}")),
            Ok(listed) if !(worst <= listed) => problems.push(format!(
                "{key} misses by factor {worst:.4}, worse than the factor {listed} that signoff/pending lists"
            )),
            Ok(_) => {}
        }
    }
    for key in pending_keys(pending) {
        if !misses.contains(&key) {
            problems.push(format!(
                "{key} is listed in signoff/pending but no longer misses; remove the row"
            ));
        }
    }
    problems
}

/// Binding rows that miss their limit without a pending row that lists a figure at least as bad
///
/// A row of configuration `name` is listed as NAME:spec:ROW, as signoff keys it.
pub fn check_margins(name: &str, margins: &[Margin], pending: &str) -> Vec<String> {
    let rows = pending_rows(pending);
    let mut problems = Vec::new();
    for m in margins.iter().filter(|m| !(m.margin() >= 0.0)) {
        let key = format!("{name}:spec:{}", m.row);
        let Some((_, reason)) = rows.iter().find(|(k, _)| *k == key) else {
            problems.push(format!(
                "{} misses its limit ({} {} at {}) and is not listed in signoff/pending as {key}",
                m.row, m.worst, m.unit, m.at
            ));
            continue;
        };
        let worse = |listed: f64| match m.bound {
            Bound::Max => !(m.worst <= listed),
            Bound::Min => !(m.worst >= listed),
        };
        match listed_figure(reason) {
            Err(error) => problems.push(format!(
                "{key} misses its limit and is listed without its figure: {error}"
            )),
            Ok(listed) if worse(listed) => problems.push(format!(
                "{key} reaches {} {} at {}, worse than the {listed} {} that signoff/pending lists",
                m.worst, m.unit, m.at, m.unit
            )),
            Ok(_) => {}
        }
    }
    problems
}

/// Name of a configuration, as signoff keys its rows: its `name`, or else its file's stem
pub fn config_name(config: &Path) -> Result<String, String> {
    let text = std::fs::read_to_string(config).map_err(|e| format!("cannot read {}: {e}", config.display()))?;
    let table: toml::Table = text
        .parse()
        .map_err(|e: toml::de::Error| format!("{}: {}", config.display(), e.message().trim()))?;
    match table.get("name") {
        Some(toml::Value::String(name)) => Ok(name.clone()),
        Some(_) => Err(format!("{}: name must be a string", config.display())),
        None => config
            .file_stem()
            .map(|s| s.to_string_lossy().to_string())
            .ok_or_else(|| format!("{} has no file name", config.display())),
    }
}

/// Compare the sizing's predictions with the runs, hold every binding row to its limit and every miss to signoff/pending
///
/// Writes verify.txt in the runner's folder and gives whether nothing failed.
pub fn verify(design: &Design, sizing: &Path, limits: &Path, pending: &Path, runner: &Runner) -> Result<bool, String> {
    let load = |cell: &str| sizing.join(format!("{cell}.json"));
    let sized = Sizing::load(&load(CELL_NAME))?;
    let compared = comparator::Sizing::load(&load(comparator::CELL_NAME))?;
    let staged = stage::Sizing::load(&load(stage::CELL_NAME))?;

    // Refuse a signoff run that did not judge these views and decks as they are now
    if let Some(run) = &runner.signoff {
        let mut files = runner.cells.clone();
        for name in BENCHES {
            files.push(bench::deck_of(&runner.config, name)?);
        }
        check_judged(run, &config_name(&runner.config)?, &files)?;
    }

    // Compare the op-amp, the comparator and the stage with their predictions
    let mut report = Report {
        rows: opamp(design, &sized, runner)?,
    };
    report.rows.extend(comparator(design, &compared, runner)?);
    let (rows, stage_corners) = stage(&staged, runner)?;
    report.rows.extend(rows);

    // Take the residue over the corners and samples, and the decision timing and start-up at every corner
    let figure = |bench: &str, name: &str, samples: bool| -> Result<Vec<(String, f64)>, String> {
        Ok(runner
            .bench(bench, &[name], samples)?
            .into_iter()
            .map(|(label, values)| (label, values[name]))
            .collect())
    };
    let residue = figure("residue", "peak_vref", true)?;
    let timing = figure("decision_timing", "margin_ns", false)?;
    let startup = figure("startup", "time_us", false)?;

    // Find each binding row's margin at its worst run, and the decision timing's
    let simulated = |cell: &str, figure: &str| -> Vec<(String, f64)> {
        report
            .rows
            .iter()
            .filter(|r| r.cell == cell && r.figure == figure)
            .map(|r| (r.corner.clone(), r.simulated))
            .collect()
    };
    let one_value = |figure: &str| -> Result<f64, String> {
        match simulated(comparator::CELL_NAME, figure).as_slice() {
            [(_, value)] => Ok(*value),
            other => Err(format!("verify: {} values of the comparator's {figure}", other.len())),
        }
    };
    let offset = three_sigma(one_value("offset_mean")?, one_value("offset_sigma")?);
    let per_corner = |pick: fn(&StageCorner) -> f64| -> Vec<(String, f64)> {
        stage_corners.iter().map(|c| (c.corner.clone(), pick(c))).collect()
    };
    let config = &runner.config;
    let judged: [(&str, &str, Bound, &Path, Vec<(String, f64)>); 7] = [
        (
            "opamp_dc_gain",
            "dB",
            Bound::Min,
            limits,
            simulated(CELL_NAME, "dc_gain"),
        ),
        ("settling_error", "mV", Bound::Max, limits, per_corner(|c| c.error_mv)),
        ("peak_residue", "Vref", Bound::Max, limits, residue),
        (
            "comparator_offset",
            "mV",
            Bound::Max,
            limits,
            vec![(format!("{SAMPLES} samples"), offset)],
        ),
        ("supply_current", "mA", Bound::Max, limits, per_corner(|c| c.idd_ma)),
        ("startup", "us", Bound::Max, limits, startup),
        ("decision_timing", "ns", Bound::Min, config, timing),
    ];
    let margins = judged
        .into_iter()
        .map(|(row, unit, bound, file, values)| {
            let side = if bound == Bound::Min { "min" } else { "max" };
            margin(row, unit, bound, crate::corners::spec_bound(file, row, side)?, &values)
        })
        .collect::<Result<Vec<_>, String>>()?;
    let source = match &runner.signoff {
        Some(run) => format!("Figures of the benches from the signoff run in {}\n", run.display()),
        None => format!("Figures of the benches simulated in {}\n", runner.out.display()),
    };
    let text = format!(
        "{source}{}\nMargins to the limits at the worst run\n{}",
        report.text(),
        margin_text(&margins)
    );
    crate::write_text(&runner.out.join("verify.txt"), &text)?;
    print!("{text}");

    // Hold every miss to its pending row
    let listed = std::fs::read_to_string(pending).map_err(|e| format!("cannot read {}: {e}", pending.display()))?;
    let mut problems = check_pending(&report, &listed);
    problems.extend(check_margins(&config_name(config)?, &margins, &listed));
    for key in report.miss_keys() {
        println!("MISS {key}");
    }
    for problem in &problems {
        println!("FAIL {problem}");
    }
    Ok(problems.is_empty())
}
