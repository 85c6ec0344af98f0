//! Bench pictures of the user guide

use crate::bench;
use crate::corners;
use crate::doc::plots;
use crate::verify;
use std::path::Path;

/// Run opamp_ac at one corner and draw the Bode plot of the op-amp and the amplify loop
pub fn bode(corner: &str, config: &Path, views: &Path, out: &Path, png: &Path) -> Result<(), String> {
    // Write the curves at the end of the bench's own control block
    let deck_path = bench::deck_of(config, "opamp_ac")?;
    let deck = std::fs::read_to_string(&deck_path).map_err(|e| format!("cannot read {}: {e}", deck_path.display()))?;
    let end = deck
        .rfind(".endc")
        .ok_or_else(|| format!("{} has no .endc", deck_path.display()))?;
    let dump = "set wr_singlescale\nset wr_vecnames\nwrdata bode.txt opamp_gain amplify_loop\n";
    let with_dump = out.join("opamp_ac_bode.sp");
    crate::write_text(&with_dump, &format!("{}{dump}{}", &deck[..end], &deck[end..]))?;

    let corner = bench::corner_of(config, corner)?;
    let dir = out.join(format!("opamp_ac_bode_{}", corner.name));
    let expected = bench::figures_of(config, "opamp_ac")?;
    bench::run(&with_dump, &corner, &bench::views(views)?, &dir, &expected)?;
    let data = dir.join("bode.txt");
    let text = std::fs::read_to_string(&data).map_err(|e| format!("cannot read {}: {e}", data.display()))?;
    let rows = plots::read_bode(&text, &data.display().to_string())?;
    plots::bode(
        &rows,
        &format!("mx2_opamp in the amplify network at {}", corner.name),
        png,
    )?;
    println!("wrote {}", png.display());
    Ok(())
}

/// Draw the comparator's offset histogram from verify's samples and its regeneration at one corner
pub fn comparator(
    corner: &str,
    config: &Path,
    limits: &Path,
    views: &Path,
    verify_dir: &Path,
    out: &Path,
    (histogram, waveform): (&Path, &Path),
) -> Result<(), String> {
    // Count the offsets of verify's samples
    let typical = corners::from_limits(limits)?
        .into_iter()
        .find(|c| c.process == "tt")
        .ok_or("the limits file has no typical corner")?;
    let mut offsets = Vec::new();
    for seed in 1..=verify::SAMPLES {
        let dir = verify_dir.join(format!("comparator_{}_sample_{seed}", typical.name));
        let run = dir.display().to_string();
        let log = std::fs::read_to_string(dir.join("run.log"))
            .map_err(|e| format!("{run}: cannot read run.log ({e}); run `make verify` first"))?;
        let figures = bench::parse_figures(&log, &["offset_mv".to_string()], &run)?;
        offsets.push(bench::one(&figures, "offset_mv", &run)?);
    }
    let (mean, sigma) = verify::mean_sigma(&offsets)?;
    plots::histogram(
        &offsets,
        0.25,
        &format!(
            "mx2_comparator offset, {} samples at {}: mean {mean:+.2} mV, sigma {sigma:.2} mV",
            offsets.len(),
            typical.name
        ),
        "trip point (mV)",
        histogram,
    )?;
    println!("wrote {}", histogram.display());

    // Write the first timed decision's waveforms from the bench's own control block
    let names = [
        "time",
        "v(phi1e)",
        "v(xdut.prep)",
        "v(xdut.pren)",
        "v(xdut.ln)",
        "v(xdut.lp)",
        "v(d)",
    ];
    let dump = format!(
        "set wr_singlescale\nset wr_vecnames\nwrdata regeneration.txt {}\n",
        names[1..].join(" ")
    );
    let corner = bench::corner_of(config, corner)?;
    let dir = out.join(format!("comparator_regeneration_{}", corner.name));
    bench::run_inserted(
        &bench::deck_of(config, "comparator_decision")?,
        "print decision_rise_ns\n",
        &dump,
        &out.join("comparator_regeneration.sp"),
        &corner,
        &bench::views(views)?,
        &dir,
        &["decision_ns".to_string()],
    )?;
    let data = dir.join("regeneration.txt");
    let text = std::fs::read_to_string(&data).map_err(|e| format!("cannot read {}: {e}", data.display()))?;
    let columns = plots::read_columns(&text, &names, &data.display().to_string())?;
    let traces: Vec<(&str, &[f64])> = [
        "PHI1E",
        "preamplifier out +",
        "preamplifier out -",
        "latch LN",
        "latch LP",
        "D",
    ]
    .into_iter()
    .zip(columns[1..].iter().map(|c| c.as_slice()))
    .collect();
    plots::waveform(
        &columns[0],
        &traces,
        (292.0, 300.0),
        &plots::Axis {
            label: "voltage (V)",
            range: None,
        },
        &format!(
            "mx2_comparator at {}: 0.5 mV past the trip point after an opposite decision",
            corner.name
        ),
        waveform,
    )?;
    println!("wrote {}", waveform.display());
    Ok(())
}

/// Draw the settle bench's residue and its error against the held value at one corner
pub fn stage(
    corner: &str,
    config: &Path,
    views: &Path,
    out: &Path,
    residue: &Path,
    error: &Path,
) -> Result<(), String> {
    // Write cycle 1 of the run that holds its PHI2, from the bench's own control block
    let names = ["time", "v(phi2)", "vd", "difference_mv"];
    let dump = "let difference_mv = (vd - final1)*1000\nset wr_singlescale\nset wr_vecnames\nwrdata settle.txt v(phi2) vd difference_mv\n";
    let corner = bench::corner_of(config, corner)?;
    let dir = out.join(format!("settle_waveform_{}", corner.name));
    let figures = bench::run_inserted(
        &bench::deck_of(config, "settle")?,
        "print error_mv settle_ns\n",
        dump,
        &out.join("settle_waveform.sp"),
        &corner,
        &bench::views(views)?,
        &dir,
        &["error_mv".to_string(), "settle_ns".to_string()],
    )?;
    let run = dir.display().to_string();
    let (error_mv, settle_ns) = (
        bench::one(&figures, "error_mv", &run)?,
        bench::one(&figures, "settle_ns", &run)?,
    );
    let data = dir.join("settle.txt");
    let text = std::fs::read_to_string(&data).map_err(|e| format!("cannot read {}: {e}", data.display()))?;
    let columns = plots::read_columns(&text, &names, &data.display().to_string())?;

    // Draw the residue with PHI2, then its difference from the held value against the limit
    plots::waveform(
        &columns[0],
        &[("PHI2", &columns[1]), ("VOUTP - VOUTN", &columns[2])],
        (296.0, 400.0),
        &plots::Axis {
            label: "voltage (V)",
            range: None,
        },
        &format!("mx2_stage at {}: residue at the upper carry branch", corner.name),
        residue,
    )?;
    println!("wrote {}", residue.display());
    let limit = 0.5;
    let above = vec![limit; columns[0].len()];
    let below = vec![-limit; columns[0].len()];
    plots::waveform(
        &columns[0],
        &[
            ("residue less its held value", &columns[3]),
            ("+0.5 mV", &above),
            ("-0.5 mV", &below),
        ],
        (300.0, 394.0),
        &plots::Axis {
            label: "difference (mV)",
            range: Some((-2.0, 2.0)),
        },
        &format!(
            "mx2_stage at {}: {error_mv:.3} mV at 190 ns, within 0.5 mV from {settle_ns:.1} ns",
            corner.name
        ),
        error,
    )?;
    println!("wrote {}", error.display());
    Ok(())
}
