//! Predicted against simulated figures of the sized schematic

use crate::bench;
use crate::corners::Corner;
use crate::design::Design;
use crate::opamp::{Prediction, Sizing};
use std::path::{Path, PathBuf};

/// Factor bar of a transconductance
pub const GM_BAR: f64 = 1.10;

/// Factor bar of a unity-gain or crossover frequency
pub const GBW_BAR: f64 = 1.30;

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
}

/// One compared figure at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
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
            Bar::Printed => false,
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
        };
        format!(
            "{:<22} {:<8} {:>12.4} {:>12.4} {:<6} {judged:<16} {verdict}\n",
            self.figure, self.corner, self.predicted, self.simulated, self.unit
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
            .map(|r| format!("suitra:verify:mx2_opamp:{}", r.figure))
            .collect();
        keys.sort();
        keys.dedup();
        keys
    }

    pub fn text(&self) -> String {
        let mut out = format!(
            "{:<22} {:<8} {:>12} {:>12} {:<6} {:<16}\n",
            "figure", "corner", "predicted", "simulated", "unit", "factor or diff"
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

/// Name and value of every figure that printed exactly one value
fn pairs(
    figures: &std::collections::BTreeMap<String, Vec<f64>>,
    names: &[&str],
    run: &str,
) -> Result<Vec<(String, f64)>, String> {
    names
        .iter()
        .map(|name| Ok((name.to_string(), bench::one(figures, name, run)?)))
        .collect()
}

/// Run the opamp_ac bench and the operating point at every corner of the sizing
pub fn run(
    design: &Design,
    sizing: &Sizing,
    corners: &[Corner],
    deck: &Path,
    cells: &[PathBuf],
    out: &Path,
) -> Result<Report, String> {
    let expected: Vec<String> = AC_FIGURES.iter().map(|s| s.to_string()).collect();
    let gm_names = ["gm_pair", "gm_load", "gm_second", "gm_source", "idd"];
    let op_deck = out.join("operating_point.sp");
    crate::write_text(&op_deck, &operating_point_deck(design))?;

    let mut all = Vec::new();
    for corner in corners {
        let prediction = sizing
            .predictions
            .iter()
            .find(|p| p.corner == corner.name)
            .ok_or_else(|| format!("the sizing has no prediction at {}", corner.name))?;
        println!("verify: opamp_ac at {}", corner.name);
        let dir = out.join(format!("opamp_ac_{}", corner.name));
        let ac = bench::run(deck, corner, cells, &dir, &expected)?;
        let run = dir.display().to_string();
        let ac = pairs(&ac, &AC_FIGURES, &run)?;

        println!("verify: operating point at {}", corner.name);
        let dir = out.join(format!("operating_point_{}", corner.name));
        let gm_expected: Vec<String> = gm_names.iter().map(|s| s.to_string()).collect();
        let gm = bench::run(&op_deck, corner, cells, &dir, &gm_expected)?;
        let run = dir.display().to_string();
        let gm = pairs(&gm, &gm_names, &run)?;
        all.extend(rows(prediction, &ac, &gm)?);
    }
    Ok(Report { rows: all })
}

/// Keys of signoff/pending that start with `suitra:verify:`
pub fn pending_keys(pending: &str) -> Vec<String> {
    pending
        .lines()
        .filter_map(|l| l.split_whitespace().next())
        .filter(|k| k.starts_with("suitra:verify:"))
        .map(str::to_string)
        .collect()
}

/// Misses without a pending row, and pending rows without a miss
pub fn check_pending(report: &Report, pending: &str) -> Vec<String> {
    let listed = pending_keys(pending);
    let misses = report.miss_keys();
    let mut problems = Vec::new();
    for key in &misses {
        if !listed.contains(key) {
            problems.push(format!("{key} misses its bar but is not listed in signoff/pending"));
        }
    }
    for key in &listed {
        if !misses.contains(key) {
            problems.push(format!(
                "{key} is listed in signoff/pending but no longer misses; remove the row"
            ));
        }
    }
    problems
}
