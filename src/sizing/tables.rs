//! gm/ID tables from ngspice sweeps

use crate::corners::{model_header, Corner};
use std::collections::BTreeMap;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};

/// Swept device
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, serde::Serialize, serde::Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Device {
    Nfet,
    Pfet,
}

impl Device {
    pub const ALL: [Device; 2] = [Device::Nfet, Device::Pfet];

    pub fn name(self) -> &'static str {
        match self {
            Device::Nfet => "nfet_g5v0d10v5",
            Device::Pfet => "pfet_g5v0d10v5",
        }
    }

    pub fn from_name(name: &str) -> Result<Device, String> {
        Device::ALL
            .into_iter()
            .find(|d| !name.is_empty() && (d.name() == name || d.name().starts_with(name)))
            .ok_or_else(|| format!("no device {name}; the tables cover nfet_g5v0d10v5 and pfet_g5v0d10v5"))
    }

    /// Sign of the terminal voltages against the source
    fn sign(self) -> f64 {
        match self {
            Device::Nfet => 1.0,
            Device::Pfet => -1.0,
        }
    }
}

/// Bias grid of every table
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub width_um: f64,
    pub lengths_um: Vec<f64>,
    pub vds: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vgs_step: f64,
    pub vgs_count: usize,
}

impl Grid {
    pub fn standard() -> Grid {
        Grid {
            width_um: 10.0,
            lengths_um: vec![0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0],
            vds: vec![0.3, 0.8, 1.5, 2.5],
            vsb: vec![0.0, 0.6],
            vgs_step: 0.02,
            vgs_count: 181,
        }
    }

    pub fn vgs(&self, k: usize) -> f64 {
        k as f64 * self.vgs_step
    }

    pub fn vgs_max(&self) -> f64 {
        self.vgs(self.vgs_count - 1)
    }

    /// Refuse a grid that a table cannot be read back on
    pub fn check(&self) -> Result<(), String> {
        for (name, axis) in [
            ("lengths_um", &self.lengths_um),
            ("vds_v", &self.vds),
            ("vsb_v", &self.vsb),
        ] {
            if axis.len() < 2 || axis.windows(2).any(|w| w[1] <= w[0]) {
                return Err(format!("{name} must rise through at least two values, not {axis:?}"));
            }
        }
        if self.vgs_count < 2 || !(self.vgs_step > 0.0) || !(self.width_um > 0.0) {
            return Err("the VGS sweep needs a positive step, two points and a positive width".into());
        }
        Ok(())
    }
}

/// Least ID/W that the gm/ID lookup uses; below it leakage sets the slope, not the channel
pub const ID_W_FLOOR: f64 = 1e-10;

/// Stored figures of one bias point
pub const COLUMNS: [&str; 7] = [
    "id_w_a_per_um",
    "gm_id_per_v",
    "gds_id_per_v",
    "cgg_w_f_per_um",
    "cgd_w_f_per_um",
    "ft_hz",
    "vt_v",
];

/// One bias point, read from a table
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub cgg_w: f64,
    pub cgd_w: f64,
    pub ft: f64,
    pub vt: f64,
}

impl Point {
    fn from_values(vgs: f64, v: &[f64; 7]) -> Point {
        Point {
            vgs,
            id_w: v[0],
            gm_id: v[1],
            gds_id: v[2],
            cgg_w: v[3],
            cgd_w: v[4],
            ft: v[5],
            vt: v[6],
        }
    }

    fn blend(points: &[(f64, Point)]) -> Point {
        let mut out = Point {
            vgs: 0.0,
            id_w: 0.0,
            gm_id: 0.0,
            gds_id: 0.0,
            cgg_w: 0.0,
            cgd_w: 0.0,
            ft: 0.0,
            vt: 0.0,
        };
        for (w, p) in points {
            out.vgs += w * p.vgs;
            out.id_w += w * p.id_w;
            out.gm_id += w * p.gm_id;
            out.gds_id += w * p.gds_id;
            out.cgg_w += w * p.cgg_w;
            out.cgd_w += w * p.cgd_w;
            out.ft += w * p.ft;
            out.vt += w * p.vt;
        }
        out
    }

    /// Point between two lengths, at weight `tu` in 1/L and `tl` in L towards `b`
    ///
    /// The capacitances per width grow with L, so they stay linear in L, and fT is formed again from
    /// the blended gm/ID, ID/W and Cgg/W.
    fn across_length(a: &Point, b: &Point, tu: f64, tl: f64) -> Point {
        let inverse = |x: f64, y: f64| (1.0 - tu) * x + tu * y;
        let linear = |x: f64, y: f64| (1.0 - tl) * x + tl * y;
        let mut out = Point {
            vgs: inverse(a.vgs, b.vgs),
            id_w: inverse(a.id_w, b.id_w),
            gm_id: inverse(a.gm_id, b.gm_id),
            gds_id: inverse(a.gds_id, b.gds_id),
            cgg_w: linear(a.cgg_w, b.cgg_w),
            cgd_w: linear(a.cgd_w, b.cgd_w),
            ft: 0.0,
            vt: inverse(a.vt, b.vt),
        };
        out.ft = out.gm_id * out.id_w / (2.0 * std::f64::consts::PI * out.cgg_w);
        out
    }

    /// Intrinsic gain gm/gds
    pub fn intrinsic_gain(&self) -> f64 {
        self.gm_id / self.gds_id
    }

    /// Width in um that carries `current` amperes at this point
    pub fn width_um(&self, current: f64) -> f64 {
        current / self.id_w
    }
}

/// One ngspice run: a device at a corner and one length
#[derive(Debug, Clone)]
pub struct Job {
    pub device: Device,
    pub corner: Corner,
    pub length_um: f64,
}

impl Job {
    fn folder(&self) -> String {
        format!("{}_{}_l{}", self.device.name(), self.corner.name, self.length_um)
    }
}

fn instance(device: Device, width: f64, length: f64) -> String {
    format!(
        "xm1 d g 0 b sky130_fd_pr__{} W={width} L={length} nf=1\n",
        device.name()
    )
}

fn probe(device: Device, quantity: &str) -> String {
    format!("@m.xm1.msky130_fd_pr__{}[{quantity}]", device.name())
}

const QUANTITIES: [&str; 6] = ["id", "gm", "gds", "cgg", "cgd", "vth"];

/// Vectors that a sweep saves and writes, after its VGS scale
fn sweep_vectors(device: Device) -> Vec<String> {
    let mut vectors: Vec<String> = QUANTITIES.iter().map(|q| probe(device, q)).collect();
    vectors.push("v(d)".into());
    vectors.push("v(b)".into());
    vectors
}

/// Sweep deck of one job
pub fn sweep_deck(job: &Job, grid: &Grid) -> Result<String, String> {
    let device = job.device;
    let s = device.sign();
    let vectors = sweep_vectors(device).join(" ");
    let mut deck = format!(
        "* gm/ID sweep of {} at {}, L = {} um\n",
        device.name(),
        job.corner.name,
        job.length_um
    );
    deck += &model_header(&job.corner)?;
    deck += "vd d 0 0\nvg g 0 0\nvb b 0 0\n";
    deck += &instance(device, grid.width_um, job.length_um);
    deck += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset appendwrite\noption numdgt=8\n";
    deck += &format!("save {vectors}\n");
    for &vsb in &grid.vsb {
        deck += &format!("alter vb dc = {}\n", -s * vsb);
        for &vds in &grid.vds {
            deck += &format!("alter vd dc = {}\n", s * vds);
            deck += &format!("dc vg 0 {} {}\n", s * grid.vgs_max(), s * grid.vgs_step);
            deck += &format!("wrdata sweep.txt {vectors}\n");
        }
    }
    deck += ".endc\n.end\n";
    Ok(deck)
}

/// Run a deck with ngspice in `dir`, failing on a non-zero exit
pub fn run_ngspice(dir: &Path, deck: &str, run: &str) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("{run}: cannot create {}: {e}", dir.display()))?;
    std::fs::write(dir.join("run.sp"), deck).map_err(|e| format!("{run}: cannot write run.sp: {e}"))?;
    crate::corners::write_spiceinit(dir).map_err(|e| format!("{run}: {e}"))?;

    // Remove the last run's output, because the sweep deck appends to it
    for old in ["sweep.txt", "run.log"] {
        match std::fs::remove_file(dir.join(old)) {
            Err(e) if e.kind() != std::io::ErrorKind::NotFound => {
                return Err(format!("{run}: cannot remove the old {old}: {e}"));
            }
            _ => {}
        }
    }

    let log_path = dir.join("run.log");
    let log = std::fs::File::create(&log_path).map_err(|e| format!("{run}: cannot write run.log: {e}"))?;
    let status = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(dir)
        .stdout(log.try_clone().map_err(|e| format!("{run}: {e}"))?)
        .stderr(log)
        .status()
        .map_err(|e| format!("{run}: cannot start ngspice: {e}"))?;
    if !status.success() {
        return Err(format!("{run}: ngspice failed ({status}); see {}", log_path.display()));
    }

    // Void a run whose log holds an ngspice error, as a bench run is
    let text = std::fs::read_to_string(&log_path).map_err(|e| format!("{run}: cannot read run.log: {e}"))?;
    let errors = crate::bench::voiding_lines(&text);
    if !errors.is_empty() {
        return Err(format!(
            "{run}: ngspice reported {}; see {}",
            errors.join("; "),
            log_path.display()
        ));
    }
    Ok(())
}

/// Figures of every VGS step of every VSB and VDS, in that order
fn parse_sweep(text: &str, job: &Job, grid: &Grid) -> Result<Vec<[f64; 7]>, String> {
    let run = job.folder();
    let vectors = sweep_vectors(job.device);
    let columns = vectors.len() + 1;
    let mut blocks: Vec<Vec<Vec<f64>>> = Vec::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }

        // Start a block at each header, and refuse any other line that is not all numbers
        if fields[0].parse::<f64>().is_err() {
            let names: Vec<String> = fields[1..].iter().map(|f| f.to_ascii_lowercase()).collect();
            if names != vectors {
                return Err(format!("{run}: unreadable sweep line '{}'", line.trim()));
            }
            blocks.push(Vec::new());
            continue;
        }
        let numbers: Result<Vec<f64>, _> = fields.iter().map(|f| f.parse::<f64>()).collect();
        let numbers = numbers.map_err(|_| format!("{run}: unreadable sweep line '{}'", line.trim()))?;
        if numbers.len() != columns {
            return Err(format!(
                "{run}: sweep line with {} columns, not {columns}",
                numbers.len()
            ));
        }
        blocks
            .last_mut()
            .ok_or_else(|| format!("{run}: sweep data before its header"))?
            .push(numbers);
    }
    let expected = grid.vsb.len() * grid.vds.len();
    if blocks.len() != expected {
        return Err(format!("{run}: {} sweeps in the output, not {expected}", blocks.len()));
    }

    let s = job.device.sign();
    let mut values = Vec::new();
    for (i, block) in blocks.iter().enumerate() {
        let (vsb, vds) = (grid.vsb[i / grid.vds.len()], grid.vds[i % grid.vds.len()]);
        if block.len() != grid.vgs_count {
            return Err(format!(
                "{run}: the sweep at VDS = {vds} V, VSB = {vsb} V has {} points, not {}",
                block.len(),
                grid.vgs_count
            ));
        }
        for (k, row) in block.iter().enumerate() {
            // Check the bias of every point, where a NaN fails too
            let vgs = grid.vgs(k);
            if !((row[0] - s * vgs).abs() <= 1e-6) {
                return Err(format!(
                    "{run}: sweep point {k} is at VGS = {} V, not {vgs} V",
                    s * row[0] + 0.0
                ));
            }
            let (drain, bulk) = (row[columns - 2], row[columns - 1]);
            if !((drain - s * vds).abs() <= 1e-6) || !((bulk + s * vsb).abs() <= 1e-6) {
                return Err(format!(
                    "{run}: the sweep for VDS = {vds} V, VSB = {vsb} V ran at VDS = {} V, VSB = {} V",
                    s * drain + 0.0,
                    -s * bulk + 0.0
                ));
            }

            let (id, gm, gds, cgg, cgd, vth) = (
                row[1].abs(),
                row[2].abs(),
                row[3].abs(),
                row[4].abs(),
                row[5].abs(),
                row[6].abs(),
            );
            let w = grid.width_um;
            let point = [
                id / w,
                gm / id,
                gds / id,
                cgg / w,
                cgd / w,
                gm / (2.0 * std::f64::consts::PI * cgg),
                vth,
            ];
            if let Some(bad) = point.iter().position(|v| !v.is_finite()) {
                return Err(format!(
                    "{run}: {} is not a number at VGS = {vgs} V, VDS = {vds} V, VSB = {vsb} V",
                    COLUMNS[bad]
                ));
            }
            values.push(point);
        }
    }
    Ok(values)
}

/// Run a given deck text as one job in its own folder, and read its sweep
pub fn run_sweep(job: &Job, grid: &Grid, runs: &Path, deck: &str) -> Result<Vec<[f64; 7]>, String> {
    let run = job.folder();
    let dir = runs.join(&run);
    run_ngspice(&dir, deck, &run)?;
    let text = std::fs::read_to_string(dir.join("sweep.txt")).map_err(|_| {
        format!(
            "{run}: ngspice wrote no sweep.txt; see {}",
            dir.join("run.log").display()
        )
    })?;
    parse_sweep(&text, job, grid)
}

/// Run one job in its own folder
pub fn run_job(job: &Job, grid: &Grid, runs: &Path) -> Result<Vec<[f64; 7]>, String> {
    let deck = sweep_deck(job, grid).map_err(|e| format!("{}: {e}", job.folder()))?;
    run_sweep(job, grid, runs, &deck)
}

/// Deck of a direct ngspice .op of one device, which echoes id, gm and gds
pub fn operating_point_deck(
    device: Device,
    corner: &Corner,
    width_um: f64,
    length_um: f64,
    bias: (f64, f64, f64),
) -> Result<String, String> {
    let (vgs, vds, vsb) = bias;
    let s = device.sign();
    let mut deck = format!("* operating point of {}\n", device.name());
    deck += &model_header(corner)?;
    deck += &format!("vd d 0 {}\nvg g 0 {}\nvb b 0 {}\n", s * vds, s * vgs, -s * vsb);
    deck += &instance(device, width_um, length_um);
    deck += &format!(
        ".control\nset num_threads=1\nsave {} {} {}\nop\n",
        probe(device, "id"),
        probe(device, "gm"),
        probe(device, "gds")
    );
    for q in ["id", "gm", "gds"] {
        deck += &format!("let {q} = abs({})\necho \"{q} = $&{q}\"\n", probe(device, q));
    }
    deck += ".endc\n.end\n";
    Ok(deck)
}

/// Run an operating point deck in `dir` and read (ID, gm, gds) from its log
pub fn run_operating_point(deck: &str, dir: &Path) -> Result<(f64, f64, f64), String> {
    let run = dir.display().to_string();
    run_ngspice(dir, deck, &run)?;

    // Read each value once, refusing a missing, garbled or repeated one
    let log = std::fs::read_to_string(dir.join("run.log")).map_err(|e| format!("{run}: cannot read run.log: {e}"))?;
    let names: Vec<String> = ["id", "gm", "gds"].iter().map(|n| n.to_string()).collect();
    let figures = crate::bench::parse_figures(&log, &names, &run)?;
    let read = |name: &str| crate::bench::one(&figures, name, &run);
    Ok((read("id")?, read("gm")?, read("gds")?))
}

/// Operating point of one device by a direct ngspice .op: (ID, gm, gds) in A and S
pub fn operating_point(
    device: Device,
    corner: &Corner,
    width_um: f64,
    length_um: f64,
    bias: (f64, f64, f64),
    dir: &Path,
) -> Result<(f64, f64, f64), String> {
    let deck = operating_point_deck(device, corner, width_um, length_um, bias)
        .map_err(|e| format!("{}: {e}", dir.display()))?;
    run_operating_point(&deck, dir)
}

/// Table of one device at one corner
#[derive(Debug, Clone)]
pub struct Table {
    pub device: Device,
    pub corner: String,
    pub grid: Grid,
    /// Points in the order length, VSB, VDS, VGS, with VGS fastest
    pub values: Vec<[f64; 7]>,
}

const FORMAT_LINE: &str = "# suitra gm/ID table, format 1";

fn list(values: &[f64]) -> String {
    values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(" ")
}

impl Table {
    pub fn file_name(device: Device, corner: &str) -> String {
        format!("{}_{corner}.tbl", device.name())
    }

    pub fn to_text(&self) -> String {
        let g = &self.grid;
        let mut out = format!("{FORMAT_LINE}\n");
        out += &format!("device {}\ncorner {}\n", self.device.name(), self.corner);
        out += &format!(
            "width_um {}\nlengths_um {}\nvds_v {}\nvsb_v {}\n",
            g.width_um,
            list(&g.lengths_um),
            list(&g.vds),
            list(&g.vsb)
        );
        out += &format!(
            "vgs_v {} {}\ncolumns {}\npoints {}\n",
            g.vgs_step,
            g.vgs_count,
            COLUMNS.join(" "),
            self.values.len()
        );
        for v in &self.values {
            out += &v.iter().map(|x| format!("{x:.6e}")).collect::<Vec<_>>().join(" ");
            out.push('\n');
        }
        out += "end\n";
        out
    }

    pub fn parse(text: &str, source: &str) -> Result<Table, String> {
        let mut lines = text.lines();
        let mut next = |key: &str| -> Result<Vec<String>, String> {
            let line = lines
                .next()
                .ok_or_else(|| format!("{source}: the table ends before '{key}'"))?;
            let mut fields = line.split_whitespace().map(str::to_string);
            if fields.next().as_deref() != Some(key) {
                return Err(format!("{source}: expected '{key}', found '{line}'"));
            }
            Ok(fields.collect())
        };
        let numbers = |fields: Vec<String>, key: &str| -> Result<Vec<f64>, String> {
            fields
                .iter()
                .map(|f| {
                    f.parse::<f64>()
                        .map_err(|_| format!("{source}: '{key}' holds {f}, not a number"))
                })
                .collect()
        };
        if text.lines().next() != Some(FORMAT_LINE) {
            return Err(format!("{source}: not a suitra gm/ID table of format 1"));
        }
        let _ = next("#")?;
        let device = Device::from_name(next("device")?.first().map(String::as_str).unwrap_or(""))?;
        let corner = next("corner")?.join(" ");
        let width = numbers(next("width_um")?, "width_um")?;
        let lengths_um = numbers(next("lengths_um")?, "lengths_um")?;
        let vds = numbers(next("vds_v")?, "vds_v")?;
        let vsb = numbers(next("vsb_v")?, "vsb_v")?;
        let vgs = numbers(next("vgs_v")?, "vgs_v")?;
        let columns = next("columns")?;
        let points = numbers(next("points")?, "points")?;
        if width.len() != 1 || vgs.len() != 2 || points.len() != 1 || columns != COLUMNS {
            return Err(format!("{source}: garbled header"));
        }
        let grid = Grid {
            width_um: width[0],
            lengths_um,
            vds,
            vsb,
            vgs_step: vgs[0],
            vgs_count: vgs[1] as usize,
        };
        grid.check().map_err(|e| format!("{source}: {e}"))?;
        let expected = grid.lengths_um.len() * grid.vsb.len() * grid.vds.len() * grid.vgs_count;
        if points[0] as usize != expected {
            return Err(format!(
                "{source}: header gives {} points, the grid {expected}",
                points[0]
            ));
        }

        // Read every point, refusing NaN and short lines
        let mut values = Vec::with_capacity(expected);
        let mut ended = false;
        for line in lines {
            if line == "end" {
                ended = true;
                break;
            }
            let v = numbers(line.split_whitespace().map(str::to_string).collect(), "a point")?;
            if v.len() != COLUMNS.len() {
                return Err(format!(
                    "{source}: point {} has {} values, not {}",
                    values.len(),
                    v.len(),
                    COLUMNS.len()
                ));
            }
            if let Some(bad) = v.iter().position(|x| !x.is_finite()) {
                return Err(format!(
                    "{source}: point {} has {} = {}",
                    values.len(),
                    COLUMNS[bad],
                    v[bad]
                ));
            }
            values.push([v[0], v[1], v[2], v[3], v[4], v[5], v[6]]);
        }
        if !ended || values.len() != expected {
            return Err(format!(
                "{source}: truncated, {} of {expected} points and {} end line",
                values.len(),
                if ended { "an" } else { "no" }
            ));
        }
        Ok(Table {
            device,
            corner,
            grid,
            values,
        })
    }

    pub fn load(path: &Path) -> Result<Table, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read table {}: {e}", path.display()))?;
        Table::parse(&text, &path.display().to_string())
    }

    fn index(&self, il: usize, isb: usize, ids: usize, k: usize) -> usize {
        let g = &self.grid;
        ((il * g.vsb.len() + isb) * g.vds.len() + ids) * g.vgs_count + k
    }

    /// Point on one stored VGS curve, interpolated in VGS
    fn curve_at(&self, il: usize, isb: usize, ids: usize, vgs: f64) -> Point {
        let g = &self.grid;
        let x = (vgs / g.vgs_step).clamp(0.0, (g.vgs_count - 1) as f64);
        let k = (x.floor() as usize).min(g.vgs_count - 2);
        let t = x - k as f64;
        let a = Point::from_values(g.vgs(k), &self.values[self.index(il, isb, ids, k)]);
        let b = Point::from_values(g.vgs(k + 1), &self.values[self.index(il, isb, ids, k + 1)]);
        Point::blend(&[(1.0 - t, a), (t, b)])
    }

    /// VGS where gm/ID falls to `target` above its peak, on one stored curve
    fn curve_vgs_for(&self, il: usize, isb: usize, ids: usize, target: f64) -> Result<f64, String> {
        let g = &self.grid;
        let gm_id: Vec<f64> = (0..g.vgs_count)
            .map(|k| self.values[self.index(il, isb, ids, k)][1])
            .collect();
        let start = (0..g.vgs_count)
            .find(|&k| self.values[self.index(il, isb, ids, k)][0] >= ID_W_FLOOR)
            .ok_or_else(|| {
                format!(
                    "no point of the table at L = {} um carries {ID_W_FLOOR} A/um",
                    g.lengths_um[il]
                )
            })?;
        let peak = (start..g.vgs_count).fold(start, |best, k| if gm_id[k] > gm_id[best] { k } else { best });
        let last = gm_id[g.vgs_count - 1];
        if target > gm_id[peak] || target < last {
            return Err(format!(
                "gm/ID = {target} /V is outside the table, which spans {last:.2} to {:.2} /V at L = {} um, VDS = {} V, VSB = {} V",
                gm_id[peak], g.lengths_um[il], g.vds[ids], g.vsb[isb]
            ));
        }
        for k in peak..g.vgs_count - 1 {
            if gm_id[k] >= target && target >= gm_id[k + 1] {
                let t = if gm_id[k] == gm_id[k + 1] {
                    0.0
                } else {
                    (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
                };
                return Ok(g.vgs(k) + t * g.vgs_step);
            }
        }
        Err(format!(
            "gm/ID = {target} /V is not crossed above the peak at L = {} um",
            g.lengths_um[il]
        ))
    }

    /// Blend the eight stored curves around (L, VDS, VSB)
    fn around(
        &self,
        length_um: f64,
        vds: f64,
        vsb: f64,
        at: impl Fn(usize, usize, usize) -> Result<Point, String>,
    ) -> Result<Point, String> {
        let g = &self.grid;
        let (il, tl) = bracket(&g.lengths_um, length_um, "L", "um")?;
        let (ids, td) = bracket(&g.vds, vds, "VDS", "V")?;
        let (isb, ts) = bracket(&g.vsb, vsb, "VSB", "V")?;

        // Blend VDS and VSB on each of the two bracketing lengths
        let mut sides = Vec::new();
        for (dl, wl) in [(0, 1.0 - tl), (1, tl)] {
            if wl == 0.0 {
                sides.push(None);
                continue;
            }
            let mut parts = Vec::new();
            for (dd, wd) in [(0, 1.0 - td), (1, td)] {
                for (ds, ws) in [(0, 1.0 - ts), (1, ts)] {
                    if wd * ws > 0.0 {
                        parts.push((wd * ws, at(il + dl, isb + ds, ids + dd)?));
                    }
                }
            }
            sides.push(Some(Point::blend(&parts)));
        }

        // Blend across L in 1/L, because the kit's models are binned in L and linear in 1/L inside a bin
        let (short, long) = (g.lengths_um[il], g.lengths_um[il + 1]);
        let length = short + tl * (long - short);
        let tu = (1.0 / length - 1.0 / short) / (1.0 / long - 1.0 / short);
        let (a, b) = match (sides[0], sides[1]) {
            (Some(a), Some(b)) => (a, b),
            (Some(a), None) => (a, a),
            (None, Some(b)) => (b, b),
            (None, None) => return Err(format!("L = {length_um} um falls between no two table lengths")),
        };
        Ok(Point::across_length(&a, &b, tu, tl))
    }

    /// Look up a bias point by VGS
    pub fn at_vgs(&self, length_um: f64, vds: f64, vsb: f64, vgs: f64) -> Result<Point, String> {
        if !(0.0..=self.grid.vgs_max() + 1e-12).contains(&vgs) {
            return Err(format!(
                "VGS = {vgs} V is outside the table (0 to {} V)",
                self.grid.vgs_max()
            ));
        }
        self.around(length_um, vds, vsb, |il, isb, ids| Ok(self.curve_at(il, isb, ids, vgs)))
    }

    /// VGS where ID/W reaches `target` on one stored curve, which rises with VGS
    fn curve_vgs_for_density(&self, il: usize, isb: usize, ids: usize, target: f64) -> Result<f64, String> {
        let g = &self.grid;
        let density: Vec<f64> = (0..g.vgs_count)
            .map(|k| self.values[self.index(il, isb, ids, k)][0])
            .collect();
        let (first, last) = (density[0], density[g.vgs_count - 1]);
        if !(target >= first && target <= last) {
            return Err(format!(
                "ID/W = {target:e} A/um is outside the table, which spans {first:.3e} to {last:.3e} A/um at L = {} um, VDS = {} V, VSB = {} V",
                g.lengths_um[il], g.vds[ids], g.vsb[isb]
            ));
        }
        for k in 0..g.vgs_count - 1 {
            if density[k] <= target && target <= density[k + 1] {
                let t = if density[k + 1] == density[k] {
                    0.0
                } else {
                    (target - density[k]) / (density[k + 1] - density[k])
                };
                return Ok(g.vgs(k) + t * g.vgs_step);
            }
        }
        Err(format!(
            "ID/W = {target:e} A/um is not crossed at L = {} um, because the curve does not rise",
            g.lengths_um[il]
        ))
    }

    /// Look up a bias point by current density ID/W in A/um
    pub fn at_id_w(&self, length_um: f64, vds: f64, vsb: f64, id_w: f64) -> Result<Point, String> {
        self.around(length_um, vds, vsb, |il, isb, ids| {
            let vgs = self.curve_vgs_for_density(il, isb, ids, id_w)?;
            Ok(self.curve_at(il, isb, ids, vgs))
        })
    }

    /// Look up a bias point by gm/ID, on the side of the curve above its peak
    pub fn at_gm_id(&self, length_um: f64, vds: f64, vsb: f64, gm_id: f64) -> Result<Point, String> {
        self.around(length_um, vds, vsb, |il, isb, ids| {
            let vgs = self.curve_vgs_for(il, isb, ids, gm_id)?;
            Ok(self.curve_at(il, isb, ids, vgs))
        })
    }
}

/// Lower index and fraction of `x` on a rising axis
fn bracket(axis: &[f64], x: f64, name: &str, unit: &str) -> Result<(usize, f64), String> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    let tolerance = 1e-9 * (last - first).abs().max(1.0);
    if !x.is_finite() || x < first - tolerance || x > last + tolerance {
        return Err(format!(
            "{name} = {x} {unit} is outside the table ({first} to {last} {unit})"
        ));
    }
    let i = axis
        .windows(2)
        .position(|w| x <= w[1] + tolerance)
        .unwrap_or(axis.len() - 2);
    let t = ((x - axis[i]) / (axis[i + 1] - axis[i])).clamp(0.0, 1.0);
    Ok((i, t))
}

/// Sweep every job on up to `workers` parallel ngspice runs and write one table per device and corner
pub fn build(jobs: Vec<Job>, grid: &Grid, out: &Path, workers: usize) -> Result<Vec<PathBuf>, String> {
    // Refuse a grid whose tables could not be read back, before any run
    let mut lengths: Vec<f64> = jobs.iter().map(|j| j.length_um).collect();
    lengths.sort_by(|a, b| a.partial_cmp(b).unwrap_or(std::cmp::Ordering::Equal));
    lengths.dedup();
    Grid {
        lengths_um: lengths,
        ..grid.clone()
    }
    .check()?;
    let mut seen = std::collections::BTreeSet::new();
    for job in &jobs {
        if !seen.insert((job.device, job.corner.name.clone(), job.length_um.to_bits())) {
            return Err(format!("{} is asked for twice", job.folder()));
        }
    }

    let runs = out.join("runs");
    let total = jobs.len();
    let queue = Arc::new(Mutex::new(jobs.clone().into_iter().enumerate().collect::<Vec<_>>()));
    let results: Arc<Mutex<BTreeMap<usize, Result<Vec<[f64; 7]>, String>>>> = Arc::default();
    // Redraw the bar on a terminal, and print a line at every tenth in a log
    let terminal = std::io::stderr().is_terminal();
    let progress = |done: usize| {
        let filled = done * 40 / total.max(1);
        let bar = format!(
            "  sweeping [{}{}] {done}/{total} runs",
            "#".repeat(filled),
            ".".repeat(40 - filled)
        );
        if terminal {
            eprint!("\r{bar}");
        } else if done == total || (done * 10 / total.max(1)) != ((done.max(1) - 1) * 10 / total.max(1)) {
            eprintln!("{bar}");
        }
    };
    progress(0);

    // Let each worker take jobs until the queue is empty or a run has failed
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            let queue = Arc::clone(&queue);
            let results = Arc::clone(&results);
            let runs = runs.clone();
            scope.spawn(move || loop {
                let next = {
                    let failed = results.lock().unwrap().values().any(|r| r.is_err());
                    if failed {
                        None
                    } else {
                        queue.lock().unwrap().pop()
                    }
                };
                let Some((index, job)) = next else { break };
                let result = run_job(&job, grid, &runs);
                let mut done = results.lock().unwrap();
                done.insert(index, result);
                progress(done.len());
            });
        }
    });
    if terminal {
        eprintln!();
    }

    // Gather the runs into tables
    let results = Arc::try_unwrap(results)
        .map_err(|_| "sweep workers still hold results")?
        .into_inner()
        .unwrap();
    if let Some(Err(e)) = results.values().find(|r| r.is_err()) {
        return Err(e.clone());
    }
    if results.len() != total {
        return Err(format!("only {} of {total} sweeps finished", results.len()));
    }
    let mut tables: BTreeMap<(Device, String), Vec<(f64, Vec<[f64; 7]>)>> = BTreeMap::new();
    for (index, result) in results {
        let job = &jobs[index];
        tables
            .entry((job.device, job.corner.name.clone()))
            .or_default()
            .push((job.length_um, result?));
    }
    let mut written = Vec::new();
    for ((device, corner), mut parts) in tables {
        parts.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
        let lengths: Vec<f64> = parts.iter().map(|p| p.0).collect();
        let table = Table {
            device,
            corner: corner.clone(),
            grid: Grid {
                lengths_um: lengths,
                ..grid.clone()
            },
            values: parts.into_iter().flat_map(|p| p.1).collect(),
        };
        let path = out.join(Table::file_name(device, &corner));
        crate::write_text(&path, &table.to_text())?;
        written.push(path);
    }
    Ok(written)
}

/// Sweep the devices at the corners of a limits file and at sf and fs, or at the one corner named
pub fn sweep(
    limits: &Path,
    devices: &[Device],
    only: Option<&str>,
    grid: &Grid,
    out: &Path,
    workers: usize,
) -> Result<Vec<PathBuf>, String> {
    let mut corners = crate::corners::from_limits(limits)?;
    corners.push(Corner::nominal("sf", "sf", 3.3, 27.0));
    corners.push(Corner::nominal("fs", "fs", 3.3, 27.0));
    if let Some(name) = only {
        corners.retain(|c| c.name == name);
        if corners.is_empty() {
            return Err(format!("no corner {name} in {} or sf and fs", limits.display()));
        }
    }

    // Refuse a corner the kit lacks before any run starts
    for c in &corners {
        model_header(c)?;
    }
    let mut work = Vec::new();
    for &device in devices {
        for c in &corners {
            for &length_um in &grid.lengths_um {
                work.push(Job {
                    device,
                    corner: c.clone(),
                    length_um,
                });
            }
        }
    }
    println!(
        "sweeping {} devices at {} corners on {workers} workers",
        devices.len(),
        corners.len()
    );
    build(work, grid, out, workers)
}

/// Sweep the devices into gm/ID tables, and plot them when a folder is given
pub fn sweep_and_plot(
    limits: &Path,
    device: Option<&str>,
    corner: Option<&str>,
    length: Vec<f64>,
    out: &Path,
    jobs: Option<usize>,
    plot: Option<&PathBuf>,
) -> Result<(), String> {
    let devices = match &device {
        Some(name) => vec![Device::from_name(name)?],
        None => Device::ALL.to_vec(),
    };
    let mut grid = Grid::standard();
    if !length.is_empty() {
        grid.lengths_um = length;
    }
    let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    for path in sweep(limits, &devices, corner, &grid, out, workers)? {
        println!("wrote {}", path.display());
    }

    // Plot the curves at the locked corners
    if let Some(folder) = plot {
        let names: Vec<String> = crate::corners::from_limits(limits)?
            .iter()
            .map(|c| c.name.clone())
            .collect();
        for path in crate::doc::plots::write(out, &names, folder)? {
            println!("wrote {}", path.display());
        }
    }
    Ok(())
}
