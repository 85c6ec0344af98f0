//! gm/ID curves as PNG

use crate::sizing::tables::{Device, Table, ID_W_FLOOR};
use plotters::prelude::*;
use plotters::style::{register_font, FontStyle};
use std::path::{Path, PathBuf};

const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
const LENGTHS_UM: [f64; 3] = [0.5, 1.0, 4.0];
const VDS: f64 = 1.5;

/// One plotted quantity against another
struct Kind {
    file: &'static str,
    title: &'static str,
    x_label: &'static str,
    y_label: &'static str,
    log_x: bool,
    log_y: bool,
}

const KINDS: [Kind; 3] = [
    Kind {
        file: "gm_id",
        title: "gm/ID against ID/W",
        x_label: "ID/W (A/um)",
        y_label: "gm/ID (1/V)",
        log_x: true,
        log_y: false,
    },
    Kind {
        file: "gain",
        title: "intrinsic gain against gm/ID",
        x_label: "gm/ID (1/V)",
        y_label: "gm/gds",
        log_x: false,
        log_y: true,
    },
    Kind {
        file: "ft",
        title: "fT against gm/ID",
        x_label: "gm/ID (1/V)",
        y_label: "fT (Hz)",
        log_x: false,
        log_y: true,
    },
];

fn load_font() -> Result<(), String> {
    let bytes = std::fs::read(FONT)
        .map_err(|_| format!("the plots need the DejaVu Sans font at {FONT} (Debian's fonts-dejavu-core)"))?;
    register_font("sans-serif", FontStyle::Normal, Box::leak(bytes.into_boxed_slice()))
        .map_err(|_| format!("{FONT} is not a readable font"))
}

/// Curve of one kind from one table at one length, VDS = 1.5 V and VSB = 0
fn curve(table: &Table, kind: &Kind, length_um: f64) -> Result<Vec<(f64, f64)>, String> {
    let points = (1..table.grid.vgs_count)
        .map(|k| table.at_vgs(length_um, VDS, 0.0, table.grid.vgs(k)))
        .collect::<Result<Vec<_>, _>>()?;

    // Plot above the current floor, and against gm/ID only above its peak, as the lookup reads the table
    let floor = points.iter().position(|p| p.id_w >= ID_W_FLOOR).unwrap_or(points.len());
    let peak = (floor..points.len()).fold(
        floor,
        |best, k| if points[k].gm_id > points[best].gm_id { k } else { best },
    );
    let start = if kind.file == "gm_id" { floor } else { peak };
    Ok(points[start..]
        .iter()
        .map(|p| match kind.file {
            "gm_id" => (p.id_w, p.gm_id),
            "gain" => (p.gm_id, p.intrinsic_gain()),
            _ => (p.gm_id, p.ft),
        })
        .filter(|&(x, y)| x > 0.0 && y > 0.0)
        .collect())
}

/// Axis label: powers of ten on a log axis, plain numbers on a linear one
fn label(value: f64, log: bool) -> String {
    if log {
        format!("{value:.0e}")
    } else {
        format!("{value}")
    }
}

fn draw(
    path: &Path,
    device: Device,
    kind: &Kind,
    curves: &[(String, RGBColor, Vec<(f64, f64)>)],
) -> Result<(), String> {
    let all: Vec<&(f64, f64)> = curves.iter().flat_map(|c| c.2.iter()).collect();
    if all.is_empty() {
        return Err(format!("{}: nothing to plot", path.display()));
    }
    let range = |f: fn(&(f64, f64)) -> f64| {
        all.iter()
            .map(|p| f(p))
            .fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), v| (lo.min(v), hi.max(v)))
    };
    let (x0, x1) = range(|p| p.0);
    let (y0, y1) = range(|p| p.1);
    let error = |e: &dyn std::fmt::Display| format!("{}: {e}", path.display());

    let root = BitMapBackend::new(path, (900, 600)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| error(&e))?;
    let caption = format!("{}: {}, VDS = {VDS} V, VSB = 0", device.name(), kind.title);
    let mut builder = ChartBuilder::on(&root);
    builder
        .caption(caption, ("sans-serif", 22))
        .margin(15)
        .x_label_area_size(45)
        .y_label_area_size(70);

    // Draw on the axes that the kind asks for
    macro_rules! finish {
        ($chart:expr) => {{
            let mut chart = $chart;
            chart
                .configure_mesh()
                .x_desc(kind.x_label)
                .y_desc(kind.y_label)
                .label_style(("sans-serif", 15))
                .x_label_formatter(&|v| label(*v, kind.log_x))
                .y_label_formatter(&|v| label(*v, kind.log_y))
                .draw()
                .map_err(|e| error(&e))?;
            for (label, colour, points) in curves {
                let colour = *colour;
                chart
                    .draw_series(LineSeries::new(points.iter().copied(), colour.stroke_width(2)))
                    .map_err(|e| error(&e))?
                    .label(label.as_str())
                    .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], colour.stroke_width(2)));
            }
            chart
                .configure_series_labels()
                .background_style(WHITE.mix(0.8))
                .border_style(BLACK)
                .label_font(("sans-serif", 14))
                .draw()
                .map_err(|e| error(&e))?;
        }};
    }
    match (kind.log_x, kind.log_y) {
        (true, _) => finish!(builder
            .build_cartesian_2d((x0..x1).log_scale(), 0.0..y1 * 1.05)
            .map_err(|e| error(&e))?),
        (false, true) => finish!(builder
            .build_cartesian_2d(x0..x1, (y0..y1).log_scale())
            .map_err(|e| error(&e))?),
        (false, false) => finish!(builder.build_cartesian_2d(x0..x1, y0..y1).map_err(|e| error(&e))?),
    }
    root.present().map_err(|e| error(&e))
}

/// Write the curves of both devices at the given corners
pub fn write(tables_dir: &Path, corners: &[String], out: &Path) -> Result<Vec<PathBuf>, String> {
    load_font()?;
    std::fs::create_dir_all(out).map_err(|e| format!("cannot create {}: {e}", out.display()))?;
    let colours = [RGBColor(200, 30, 30), RGBColor(30, 110, 200), RGBColor(30, 150, 60)];
    let mut written = Vec::new();
    for device in Device::ALL {
        let tables: Vec<Table> = corners
            .iter()
            .map(|c| Table::load(&tables_dir.join(Table::file_name(device, c))))
            .collect::<Result<_, _>>()?;
        for kind in &KINDS {
            let mut curves = Vec::new();
            for (table, colour) in tables.iter().zip(colours) {
                for (i, &length) in LENGTHS_UM.iter().enumerate() {
                    let shade = RGBColor(
                        (colour.0 as u32 * (3 - i as u32) / 3 + 60 * i as u32) as u8,
                        (colour.1 as u32 * (3 - i as u32) / 3 + 60 * i as u32) as u8,
                        (colour.2 as u32 * (3 - i as u32) / 3 + 60 * i as u32) as u8,
                    );
                    curves.push((
                        format!("{} L = {length} um", table.corner),
                        shade,
                        curve(table, kind, length)?,
                    ));
                }
            }
            let path = out.join(format!("{}_{}.png", device.name(), kind.file));
            draw(&path, device, kind, &curves)?;
            written.push(path);
        }
    }
    Ok(written)
}

/// Frequency, op-amp gain and loop gain from a wrdata file of the opamp_ac bench
pub fn read_bode(text: &str, source: &str) -> Result<Vec<(f64, (f64, f64), (f64, f64))>, String> {
    let mut lines = text.lines();
    let header: Vec<&str> = lines
        .next()
        .ok_or_else(|| format!("{source}: empty"))?
        .split_whitespace()
        .collect();
    if header != ["frequency", "opamp_gain", "opamp_gain", "amplify_loop", "amplify_loop"] {
        return Err(format!("{source}: unexpected columns {header:?}"));
    }
    let mut rows = Vec::new();
    for line in lines.filter(|l| !l.trim().is_empty()) {
        let v: Vec<f64> = line
            .split_whitespace()
            .map(|f| f.parse::<f64>())
            .collect::<Result<_, _>>()
            .map_err(|_| format!("{source}: unreadable line '{line}'"))?;
        if v.len() != 5 || v.iter().any(|x| !x.is_finite()) || v[0] <= 0.0 {
            return Err(format!("{source}: bad line '{line}'"));
        }
        rows.push((v[0], (v[1], v[2]), (v[3], v[4])));
    }
    if rows.len() < 2 {
        return Err(format!("{source}: fewer than two points"));
    }
    Ok(rows)
}

/// Bode plot of the op-amp's gain and the amplify loop gain: magnitude above, phase below
pub fn bode(rows: &[(f64, (f64, f64), (f64, f64))], title: &str, path: &Path) -> Result<(), String> {
    load_font()?;
    let error = |e: &dyn std::fmt::Display| format!("{}: {e}", path.display());
    let db = |(re, im): (f64, f64)| 20.0 * (re * re + im * im).sqrt().log10();

    // Unwrap the phase of each curve from its start
    let phase = |pick: fn(&(f64, (f64, f64), (f64, f64))) -> (f64, f64)| -> Vec<(f64, f64)> {
        let mut out = Vec::with_capacity(rows.len());
        let mut offset = 0.0;
        let mut last: Option<f64> = None;
        for row in rows {
            let (re, im) = pick(row);
            let raw = im.atan2(re).to_degrees();
            if let Some(prev) = last {
                let step = raw + offset - prev;
                if step > 180.0 {
                    offset -= 360.0;
                } else if step < -180.0 {
                    offset += 360.0;
                }
            }
            let value = raw + offset;
            last = Some(value);
            out.push((row.0, value));
        }
        out
    };
    let curves = [
        (
            "op-amp gain",
            RGBColor(200, 30, 30),
            rows.iter().map(|r| (r.0, db(r.1))).collect::<Vec<_>>(),
            phase(|r| r.1),
        ),
        (
            "amplify loop gain",
            RGBColor(30, 110, 200),
            rows.iter().map(|r| (r.0, db(r.2))).collect::<Vec<_>>(),
            phase(|r| r.2),
        ),
    ];
    let (f0, f1) = (rows[0].0, rows[rows.len() - 1].0);

    let root = BitMapBackend::new(path, (900, 800)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| error(&e))?;
    let (upper, lower) = root.split_vertically(420);
    for (area, is_magnitude) in [(upper, true), (lower, false)] {
        let values: Vec<f64> = curves
            .iter()
            .flat_map(|c| if is_magnitude { c.2.iter() } else { c.3.iter() })
            .map(|p| p.1)
            .collect();
        let (lo, hi) = values
            .iter()
            .fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), &v| (a.min(v), b.max(v)));
        let mut builder = ChartBuilder::on(&area);
        if is_magnitude {
            builder.caption(title, ("sans-serif", 22));
        }
        let mut chart = builder
            .margin(15)
            .x_label_area_size(45)
            .y_label_area_size(70)
            .build_cartesian_2d((f0..f1).log_scale(), (lo - 5.0)..(hi + 5.0))
            .map_err(|e| error(&e))?;
        chart
            .configure_mesh()
            .x_desc("frequency (Hz)")
            .y_desc(if is_magnitude {
                "magnitude (dB)"
            } else {
                "phase (degrees)"
            })
            .label_style(("sans-serif", 15))
            .x_label_formatter(&|v| label(*v, true))
            .draw()
            .map_err(|e| error(&e))?;
        for (name, colour, magnitude, phase) in &curves {
            let colour = *colour;
            let points = if is_magnitude { magnitude } else { phase };
            chart
                .draw_series(LineSeries::new(points.iter().copied(), colour.stroke_width(2)))
                .map_err(|e| error(&e))?
                .label(*name)
                .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], colour.stroke_width(2)));
        }
        chart
            .configure_series_labels()
            .background_style(WHITE.mix(0.8))
            .border_style(BLACK)
            .label_font(("sans-serif", 14))
            .draw()
            .map_err(|e| error(&e))?;
    }
    root.present().map_err(|e| error(&e))
}

/// Columns of a wrdata file written with wr_singlescale and wr_vecnames, refusing other columns or bad numbers
pub fn read_columns(text: &str, names: &[&str], source: &str) -> Result<Vec<Vec<f64>>, String> {
    let mut lines = text.lines();
    let header: Vec<&str> = lines
        .next()
        .ok_or_else(|| format!("{source}: empty"))?
        .split_whitespace()
        .collect();
    if header != names {
        return Err(format!("{source}: columns {header:?}, not {names:?}"));
    }
    let mut columns = vec![Vec::new(); names.len()];
    for line in lines.filter(|l| !l.trim().is_empty()) {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|f| f.parse::<f64>())
            .collect::<Result<_, _>>()
            .map_err(|_| format!("{source}: unreadable line '{line}'"))?;
        if values.len() != names.len() || values.iter().any(|x| !x.is_finite()) {
            return Err(format!("{source}: bad line '{line}'"));
        }
        for (column, value) in columns.iter_mut().zip(values) {
            column.push(value);
        }
    }
    if columns[0].len() < 2 {
        return Err(format!("{source}: fewer than two points"));
    }
    Ok(columns)
}

/// Histogram of values in bins of `bin` from a whole multiple of it below the least value
pub fn histogram(values: &[f64], bin: f64, title: &str, x_label: &str, path: &Path) -> Result<(), String> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) || !(bin > 0.0) {
        return Err(format!("{}: nothing to count in bins of {bin}", path.display()));
    }
    load_font()?;
    let error = |e: &dyn std::fmt::Display| format!("{}: {e}", path.display());
    let low = (values.iter().cloned().fold(f64::INFINITY, f64::min) / bin).floor() * bin;
    let high = (values.iter().cloned().fold(f64::NEG_INFINITY, f64::max) / bin).floor() * bin + bin;
    let bins = ((high - low) / bin).round() as usize;
    let mut counts = vec![0u32; bins];
    for v in values {
        let k = (((v - low) / bin).floor() as usize).min(bins - 1);
        counts[k] += 1;
    }
    let most = *counts.iter().max().unwrap_or(&1);

    let root = BitMapBackend::new(path, (800, 500)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| error(&e))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 22))
        .margin(15)
        .x_label_area_size(45)
        .y_label_area_size(60)
        .build_cartesian_2d(low..high, 0u32..most + 1)
        .map_err(|e| error(&e))?;
    chart
        .configure_mesh()
        .x_desc(x_label)
        .y_desc("samples")
        .label_style(("sans-serif", 15))
        .draw()
        .map_err(|e| error(&e))?;
    let colour = RGBColor(30, 110, 200);
    chart
        .draw_series(counts.iter().enumerate().map(|(k, &n)| {
            let x0 = low + k as f64 * bin;
            Rectangle::new([(x0, 0), (x0 + bin, n)], colour.mix(0.7).filled())
        }))
        .map_err(|e| error(&e))?;
    root.present().map_err(|e| error(&e))
}

/// Vertical axis of a waveform plot: its label, and its range or None to fit the traces
pub struct Axis<'a> {
    pub label: &'a str,
    pub range: Option<(f64, f64)>,
}

/// Traces against time in ns, each with its name, between two times
///
/// A trace beyond a fixed range is drawn at its edge.
pub fn waveform(
    time_s: &[f64],
    traces: &[(&str, &[f64])],
    window_ns: (f64, f64),
    axis: &Axis,
    title: &str,
    path: &Path,
) -> Result<(), String> {
    load_font()?;
    let error = |e: &dyn std::fmt::Display| format!("{}: {e}", path.display());
    let inside: Vec<usize> = (0..time_s.len())
        .filter(|&k| (window_ns.0..=window_ns.1).contains(&(time_s[k] * 1e9)))
        .collect();
    if inside.len() < 2 {
        return Err(format!(
            "{}: fewer than two points between {window_ns:?} ns",
            path.display()
        ));
    }
    let values: Vec<f64> = traces.iter().flat_map(|(_, v)| inside.iter().map(|&k| v[k])).collect();
    let (lo, hi) = match axis.range {
        Some((lo, hi)) => (lo, hi),
        None => {
            let (lo, hi) = values
                .iter()
                .fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), &v| (a.min(v), b.max(v)));
            (lo - 0.1, hi + 0.1)
        }
    };

    let root = BitMapBackend::new(path, (900, 550)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| error(&e))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 22))
        .margin(15)
        .x_label_area_size(45)
        .y_label_area_size(60)
        .build_cartesian_2d(window_ns.0..window_ns.1, lo..hi)
        .map_err(|e| error(&e))?;
    chart
        .configure_mesh()
        .x_desc("time (ns)")
        .y_desc(axis.label)
        .label_style(("sans-serif", 15))
        .draw()
        .map_err(|e| error(&e))?;
    let colours = [
        RGBColor(0, 0, 0),
        RGBColor(200, 30, 30),
        RGBColor(30, 110, 200),
        RGBColor(230, 140, 0),
        RGBColor(30, 150, 60),
        RGBColor(140, 60, 170),
    ];
    for (k, (name, trace)) in traces.iter().enumerate() {
        let colour = colours[k % colours.len()];
        chart
            .draw_series(LineSeries::new(
                inside.iter().map(|&i| (time_s[i] * 1e9, trace[i].clamp(lo, hi))),
                colour.stroke_width(2),
            ))
            .map_err(|e| error(&e))?
            .label(*name)
            .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], colour.stroke_width(2)));
    }
    chart
        .configure_series_labels()
        .background_style(WHITE.mix(0.8))
        .border_style(BLACK)
        .label_font(("sans-serif", 14))
        .draw()
        .map_err(|e| error(&e))?;
    root.present().map_err(|e| error(&e))
}
