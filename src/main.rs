//! suitra command line

use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;
use suitra::cap_array::{self, Placement, CELL_NAME, PORTS};
use suitra::corners;
use suitra::design::Design;
use suitra::tables::{self, Device, Grid};
use suitra::{bench, comparator, gds, kit_facts, layout_check, lef, netlist, opamp, plots, stage, switches, verify};

#[derive(Parser)]
#[command(
    name = "suitra",
    version,
    about = "Sizes and compiles the MX2 pipeline stage on SKY130"
)]
struct Cli {
    /// Stage design input
    #[arg(long, global = true, default_value = "design/mx2_stage.toml")]
    design: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the SPICE views
    Netlist {
        #[arg(long, default_value = "build/views")]
        out: PathBuf,
        /// Folder of the sizing that `suitra size` wrote
        #[arg(long, default_value = "build/sizing")]
        sizing: PathBuf,
        /// Limits file whose corner the comparator's stand-in is rounded at
        #[arg(long, default_value = "signoff/mx2_stage.limits.toml")]
        limits: PathBuf,
    },
    /// Write the GDS and LEF views
    Layout {
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/views")]
        lef: PathBuf,
    },
    /// Sweep the devices into gm/ID tables at every corner
    Tables {
        /// Limits file whose corners the tables cover
        #[arg(long, default_value = "signoff/mx2_stage.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        out: PathBuf,
        /// Parallel ngspice runs (default: every core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Only this device (nfet or pfet)
        #[arg(long)]
        device: Option<String>,
        /// Only this corner
        #[arg(long)]
        corner: Option<String>,
        /// Only these lengths in um
        #[arg(long, value_delimiter = ',')]
        length: Vec<f64>,
        /// Also plot the curves at the limits file's corners into this folder
        #[arg(long)]
        plot: Option<PathBuf>,
    },
    /// Run one bench of the sign-off configuration on a folder of views at one corner
    Bench {
        /// Bench name, as in the configuration's [[bench]] entries
        name: String,
        /// Corner of the limits file that the configuration includes
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "signoff/mx2_stage.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build/bench")]
        out: PathBuf,
        /// Folder whose SPICE views the bench loads, such as the views of a patched copy
        #[arg(long, default_value = "views")]
        views: PathBuf,
    },
    /// Size the comparator and the op-amp from the gm/ID tables and predict them at every corner
    Size {
        #[arg(long, default_value = "signoff/mx2_stage.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        #[arg(long, default_value = "build/sizing")]
        out: PathBuf,
    },
    /// Compare the sizing's predictions with simulations of the sized schematic at every corner
    Verify {
        #[arg(long, default_value = "signoff/mx2_stage.toml")]
        config: PathBuf,
        #[arg(long, default_value = "signoff/mx2_stage.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/sizing")]
        sizing: PathBuf,
        /// Folder of the views to simulate
        #[arg(long, default_value = "build/views")]
        views: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "build/verify")]
        out: PathBuf,
        /// Folder of a finished signoff run (build/signoff/NAME) to read the benches' figures from, instead of simulating them
        #[arg(long)]
        signoff: Option<PathBuf>,
    },
    /// Run the stuck-state study: the core without its clamp, and the op-amp with it, from both rails
    StudyStuck {
        #[arg(long, default_value = "signoff/mx2_stage.toml")]
        config: PathBuf,
        #[arg(long, default_value = "signoff/mx2_stage.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "study/stuck_state.sp")]
        deck: PathBuf,
        #[arg(long, default_value = "study/clamp_idle.sp")]
        idle: PathBuf,
        #[arg(long, default_value = "build/views")]
        views: PathBuf,
        #[arg(long, default_value = "build/study")]
        out: PathBuf,
    },
    /// Run the settle bench and the stage against a real second stage at every corner
    StudySettle {
        #[arg(long, default_value = "signoff/mx2_stage.toml")]
        config: PathBuf,
        #[arg(long, default_value = "signoff/mx2_stage.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "study/settle_real_stage.sp")]
        deck: PathBuf,
        #[arg(long, default_value = "build/views")]
        views: PathBuf,
        #[arg(long, default_value = "build/study")]
        out: PathBuf,
        /// Parallel ngspice runs (default: every core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Run opamp_ac at one corner and draw the Bode plot of the op-amp and the amplify loop
    Bode {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "signoff/mx2_stage.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build/views")]
        views: PathBuf,
        #[arg(long, default_value = "build/bench")]
        out: PathBuf,
        /// PNG to write
        #[arg(long, default_value = "doc/images/mx2_opamp_bode.png")]
        png: PathBuf,
    },
    /// Draw the comparator's offset histogram from verify's samples and its regeneration at one corner
    ComparatorPlots {
        #[arg(long, default_value = "ss_hot")]
        corner: String,
        #[arg(long, default_value = "signoff/mx2_stage.toml")]
        config: PathBuf,
        #[arg(long, default_value = "signoff/mx2_stage.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/views")]
        views: PathBuf,
        /// Folder of the verify run whose mismatch samples the histogram counts
        #[arg(long, default_value = "build/verify")]
        verify: PathBuf,
        #[arg(long, default_value = "build/bench")]
        out: PathBuf,
        #[arg(long, default_value = "doc/images/mx2_comparator_offset.png")]
        histogram: PathBuf,
        #[arg(long, default_value = "doc/images/mx2_comparator_regeneration.png")]
        waveform: PathBuf,
    },
    /// Draw the settle bench's residue and its error against the held value at one corner
    StagePlots {
        #[arg(long, default_value = "ss_hot")]
        corner: String,
        #[arg(long, default_value = "signoff/mx2_stage.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build/views")]
        views: PathBuf,
        #[arg(long, default_value = "build/bench")]
        out: PathBuf,
        #[arg(long, default_value = "doc/images/mx2_stage_settle.png")]
        residue: PathBuf,
        #[arg(long, default_value = "doc/images/mx2_stage_settle_error.png")]
        error: PathBuf,
    },
    /// Print the kit facts that the sizing reads from the model files
    KitFacts,
    /// Check the capacitor array's placement in its GDS
    CheckLayout {
        #[arg(default_value = "build/gds/mx2_cap_array.gds")]
        gds: PathBuf,
    },
}

fn run(cli: Cli) -> Result<bool, String> {
    let design = Design::load(&cli.design)?;
    let source = cli.design.display().to_string();
    match cli.command {
        Command::Netlist { out, sizing, limits } => {
            let placement = Placement::new(&design)?;
            let path = out.join(format!("{CELL_NAME}.spice"));
            suitra::write_text(&path, &netlist::cap_array(&design, &placement, &source))?;
            println!("wrote {}", path.display());

            // Write the op-amp from its sizing
            let sized = opamp::Sizing::load(&sizing.join(format!("{}.json", opamp::CELL_NAME)))?;
            let path = out.join(format!("{}.spice", opamp::CELL_NAME));
            suitra::write_text(&path, &netlist::opamp(&sized))?;
            println!("wrote {}", path.display());

            // Write the comparator from its sizing
            let compared = comparator::Sizing::load(&sizing.join(format!("{}.json", comparator::CELL_NAME)))?;
            let path = out.join(format!("{}.spice", comparator::CELL_NAME));
            suitra::write_text(&path, &netlist::comparator(&compared))?;
            println!("wrote {}", path.display());

            // Write the stage over the three cells
            let staged = stage::Sizing::load(&sizing.join(format!("{}.json", stage::CELL_NAME)))?;
            let path = out.join(format!("{}.spice", stage::CELL_NAME));
            suitra::write_text(&path, &netlist::stage(&staged)?)?;
            println!("wrote {}", path.display());

            // Write the testbench networks and loads from the same sizing
            let units = netlist::comparator_units(&sized, &corners::from_limits(&limits)?)?;
            let path = out.join(format!("{}.spice", netlist::LOADS_VIEW));
            suitra::write_text(&path, &netlist::loads(&design, &sized, &staged, units)?)?;
            println!("wrote {}", path.display());
            Ok(true)
        }
        Command::Layout {
            gds: gds_dir,
            lef: lef_dir,
        } => {
            let placement = Placement::new(&design)?;
            let drawing = cap_array::draw(&design, &placement)?;
            let gds_path = gds_dir.join(format!("{CELL_NAME}.gds"));
            gds::write(&drawing, &gds_path)?;
            println!("wrote {} ({} shapes)", gds_path.display(), drawing.shapes.len());
            let lef_path = lef_dir.join(format!("{CELL_NAME}.lef"));
            lef::write(&drawing, &PORTS, &lef_path, &source)?;
            println!("wrote {}", lef_path.display());
            Ok(true)
        }
        Command::Tables {
            limits,
            out,
            jobs,
            device,
            corner,
            length,
            plot,
        } => {
            let devices = match &device {
                Some(name) => vec![Device::from_name(name)?],
                None => Device::ALL.to_vec(),
            };
            let mut grid = Grid::standard();
            if !length.is_empty() {
                grid.lengths_um = length;
            }
            let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            for path in tables::sweep(&limits, &devices, corner.as_deref(), &grid, &out, workers)? {
                println!("wrote {}", path.display());
            }

            // Plot the curves at the locked corners
            if let Some(folder) = plot {
                let names: Vec<String> = corners::from_limits(&limits)?.iter().map(|c| c.name.clone()).collect();
                for path in plots::write(&out, &names, &folder)? {
                    println!("wrote {}", path.display());
                }
            }
            Ok(true)
        }
        Command::Bench {
            name,
            corner,
            config,
            out,
            views,
        } => {
            let deck = bench::deck_of(&config, &name)?;
            let expected = bench::figures_of(&config, &name)?;
            let corner = bench::corner_of(&config, &corner)?;
            let cells = bench::views(&views)?;
            let dir = out.join(format!("{name}_{}", corner.name));
            let figures = bench::run(&deck, &corner, &cells, &dir, &expected)?;
            for (figure, values) in &figures {
                for value in values {
                    println!("{figure} = {value}");
                }
            }
            println!("run folder {}", dir.display());
            Ok(true)
        }
        Command::Size { limits, tables, out } => {
            // Measure one finger of a transmission gate over the signal span at every corner
            let corners = corners::from_limits(&limits)?;
            let (nfet, pfet) = switches::gate(&design, 1);
            let mut measured = Vec::new();
            let mut corner_tables = Vec::new();
            for corner in &corners {
                let mut ohms = Vec::new();
                for v in stage::measure_volts(&design) {
                    let dir = out.join("runs").join(format!("switch_{}_{v:.2}", corner.name));
                    let ohm = switches::on_resistance(corner, &nfet, &pfet, v, &dir)?;
                    println!("one switch finger at {} and {v:.2} V: {ohm:.1} ohm", corner.name);
                    ohms.push((v, ohm));
                }
                measured.push(stage::OneFinger {
                    corner: corner.clone(),
                    ohms,
                });
                corner_tables.push(opamp::CornerTables::load(&tables, corner, f64::NAN, 0.0)?);
            }

            // Size the comparator first, because its input joins the op-amp's load
            let constants = comparator::Constants {
                nfet_pair_mv_um: kit_facts::vth_mismatch("nfet_g5v0d10v5")?.pair_mv_um(),
                pfet_pair_mv_um: kit_facts::vth_mismatch("pfet_g5v0d10v5")?.pair_mv_um(),
            };
            let compared = comparator::size(&design, &corner_tables, &constants, &source)?;
            let json = out.join(format!("{}.json", comparator::CELL_NAME));
            suitra::write_text(&json, &compared.to_json())?;
            let report = compared.report();
            suitra::write_text(&out.join(format!("{}.txt", comparator::CELL_NAME)), &report)?;
            print!("{report}");
            println!("wrote {}", json.display());
            for t in corner_tables.iter_mut() {
                t.comparator_input_ff = compared.input_ff(&t.corner.name)?;
            }

            // Size the op-amp with the fewest unity-gain switch fingers that keep its sample-phase margin
            let (unity_fingers, sizing) = stage::size_unity(&design, &mut corner_tables, &measured, &source)?;
            let json = out.join(format!("{}.json", opamp::CELL_NAME));
            suitra::write_text(&json, &sizing.to_json())?;
            let report = sizing.report();
            suitra::write_text(&out.join(format!("{}.txt", opamp::CELL_NAME)), &report)?;
            print!("{report}");
            println!("wrote {}", json.display());

            // Size the other switches, the drivers and the bias of the stage
            let staged = stage::size(
                &design,
                &corners,
                &measured,
                unity_fingers,
                &sizing,
                &compared,
                &corner_tables,
                &stage::RowLimits::from_limits(&limits)?,
                &source,
            )?;
            let json = out.join(format!("{}.json", stage::CELL_NAME));
            suitra::write_text(&json, &staged.to_json())?;
            let report = staged.report();
            suitra::write_text(&out.join(format!("{}.txt", stage::CELL_NAME)), &report)?;
            print!("{report}");
            println!("wrote {}", json.display());

            // Fail on any prediction that misses, after the reports with their MISS lines are written
            let counts: Vec<String> = [
                (comparator::CELL_NAME, compared.misses.len()),
                (opamp::CELL_NAME, sizing.misses.len()),
                (stage::CELL_NAME, staged.misses.len()),
            ]
            .iter()
            .filter(|(_, count)| *count > 0)
            .map(|(cell, count)| format!("{cell} {count}"))
            .collect();
            if counts.is_empty() {
                println!("every prediction of the comparator, the op-amp and the stage meets its target");
            } else {
                println!(
                    "predictions that miss their row or target (MISS lines above): {}",
                    counts.join(", ")
                );
            }
            Ok(counts.is_empty())
        }
        Command::Verify {
            config,
            limits,
            sizing,
            views,
            pending,
            out,
            signoff,
        } => {
            let runner = verify::Runner {
                config,
                corners: corners::from_limits(&limits)?,
                cells: bench::views(&views)?,
                out,
                workers: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
                signoff,
            };
            verify::verify(&design, &sizing, &limits, &pending, &runner)
        }
        Command::StudyStuck {
            config,
            limits,
            deck,
            idle,
            views,
            out,
        } => {
            let cells = bench::views(&views)?;
            let start_deck = bench::deck_of(&config, "opamp_start")?;
            let names = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<_>>();
            let study_figures = names(&[
                "op_cm_mv",
                "op_tail_v",
                "recover_vdd_ns",
                "recover_vss_ns",
                "stuck_vdd",
                "stuck_vss",
                "run_ns",
                "end_tail_vdd_v",
                "end_first_vdd_v",
                "end_tail_vss_v",
                "end_first_vss_v",
            ]);
            let start_figures = names(&["recover_vdd_ns", "recover_vss_ns", "stuck_vdd", "stuck_vss"]);
            let one =
                |figures: &std::collections::BTreeMap<String, Vec<f64>>, name: &str| bench::one(figures, name, "study");

            // Run the clamp-less core and the whole op-amp at every corner
            let mut text = String::from("corner   rail  without clamp                          with clamp\n");
            for corner in corners::from_limits(&limits)? {
                println!("study: {} without and with the clamp", corner.name);
                let bare = bench::run(
                    &deck,
                    &corner,
                    &cells,
                    &out.join(format!("stuck_{}", corner.name)),
                    &study_figures,
                )?;
                let whole = bench::run(
                    &start_deck,
                    &corner,
                    &cells,
                    &out.join(format!("start_{}", corner.name)),
                    &start_figures,
                )?;
                text += &format!(
                    "{:<8} op    DC solution: common mode {:+.0} mV, tail {:.3} V\n",
                    corner.name,
                    one(&bare, "op_cm_mv")?,
                    one(&bare, "op_tail_v")?
                );
                let quiet = bench::run(
                    &idle,
                    &corner,
                    &cells,
                    &out.join(format!("idle_{}", corner.name)),
                    &names(&["output_swing_v", "sense_na", "detector_na", "pull_na"]),
                )?;
                text += &format!(
                    "{:<8} idle  outputs {:.3} V apart: sense path {:.1} nA, detector {:.3} nA, pull device {:.3} nA\n",
                    corner.name,
                    one(&quiet, "output_swing_v")?,
                    one(&quiet, "sense_na")?,
                    one(&quiet, "detector_na")?,
                    one(&quiet, "pull_na")?
                );
                for rail in ["vdd", "vss"] {
                    let state = |figures: &std::collections::BTreeMap<String, Vec<f64>>| -> Result<String, String> {
                        let time = one(figures, &format!("recover_{rail}_ns"))?;
                        Ok(if one(figures, &format!("stuck_{rail}"))? > 0.5 {
                            format!("stuck to the end ({time:.0} ns)")
                        } else {
                            format!("recovers in {time:.0} ns")
                        })
                    };
                    text += &format!(
                        "{:<8} {rail:<5} {:<26} tail {:.3} V, first stage {:.3} V   {}\n",
                        corner.name,
                        state(&bare)?,
                        one(&bare, &format!("end_tail_{rail}_v"))?,
                        one(&bare, &format!("end_first_{rail}_v"))?,
                        state(&whole)?
                    );
                }
            }
            suitra::write_text(&out.join("stuck_state.txt"), &text)?;
            print!("{text}");
            Ok(true)
        }
        Command::StudySettle {
            config,
            limits,
            deck,
            views,
            out,
            jobs,
        } => {
            let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            suitra::settle_study::run(&config, &limits, &deck, &views, &out, workers)?;
            Ok(true)
        }
        Command::Bode {
            corner,
            config,
            views,
            out,
            png,
        } => {
            // Write the curves at the end of the bench's own control block
            let deck_path = bench::deck_of(&config, "opamp_ac")?;
            let deck =
                std::fs::read_to_string(&deck_path).map_err(|e| format!("cannot read {}: {e}", deck_path.display()))?;
            let end = deck
                .rfind(".endc")
                .ok_or_else(|| format!("{} has no .endc", deck_path.display()))?;
            let dump = "set wr_singlescale\nset wr_vecnames\nwrdata bode.txt opamp_gain amplify_loop\n";
            let with_dump = out.join("opamp_ac_bode.sp");
            suitra::write_text(&with_dump, &format!("{}{dump}{}", &deck[..end], &deck[end..]))?;

            let corner = bench::corner_of(&config, &corner)?;
            let dir = out.join(format!("opamp_ac_bode_{}", corner.name));
            let expected = bench::figures_of(&config, "opamp_ac")?;
            bench::run(&with_dump, &corner, &bench::views(&views)?, &dir, &expected)?;
            let data = dir.join("bode.txt");
            let text = std::fs::read_to_string(&data).map_err(|e| format!("cannot read {}: {e}", data.display()))?;
            let rows = plots::read_bode(&text, &data.display().to_string())?;
            plots::bode(
                &rows,
                &format!("mx2_opamp in the amplify network at {}", corner.name),
                &png,
            )?;
            println!("wrote {}", png.display());
            Ok(true)
        }
        Command::ComparatorPlots {
            corner,
            config,
            limits,
            views,
            verify: verify_dir,
            out,
            histogram,
            waveform,
        } => {
            // Count the offsets of verify's samples
            let typical = corners::from_limits(&limits)?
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
                &histogram,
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
            let corner = bench::corner_of(&config, &corner)?;
            let dir = out.join(format!("comparator_regeneration_{}", corner.name));
            bench::run_inserted(
                &bench::deck_of(&config, "comparator_decision")?,
                "print decision_rise_ns\n",
                &dump,
                &out.join("comparator_regeneration.sp"),
                &corner,
                &bench::views(&views)?,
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
                &waveform,
            )?;
            println!("wrote {}", waveform.display());
            Ok(true)
        }
        Command::StagePlots {
            corner,
            config,
            views,
            out,
            residue,
            error,
        } => {
            // Write cycle 1 of the run that holds its PHI2, from the bench's own control block
            let names = ["time", "v(phi2)", "vd", "difference_mv"];
            let dump = "let difference_mv = (vd - final1)*1000\nset wr_singlescale\nset wr_vecnames\nwrdata settle.txt v(phi2) vd difference_mv\n";
            let corner = bench::corner_of(&config, &corner)?;
            let dir = out.join(format!("settle_waveform_{}", corner.name));
            let figures = bench::run_inserted(
                &bench::deck_of(&config, "settle")?,
                "print error_mv settle_ns\n",
                dump,
                &out.join("settle_waveform.sp"),
                &corner,
                &bench::views(&views)?,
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
                &residue,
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
                &error,
            )?;
            println!("wrote {}", error.display());
            Ok(true)
        }
        Command::KitFacts => {
            let (w, l) = (design.capacitors.unit_width_um, design.capacitors.unit_length_um);
            for cap in ["nom", "high", "low"] {
                println!("mim_unit_ff_{cap} = {:.3}", kit_facts::mim_unit_ff(cap, w, l)?);
            }
            for device in ["nfet_g5v0d10v5", "pfet_g5v0d10v5"] {
                let m = kit_facts::vth_mismatch(device)?;
                println!("{device}_avt_mv_um = {:.2}", m.device_mv_um);
                println!("{device}_pair_avt_mv_um = {:.2}", m.pair_mv_um());
            }
            Ok(true)
        }
        Command::CheckLayout { gds: path } => {
            let report = layout_check::check_file(&path, &design)?;
            print!("{}", report.text());
            Ok(report.passed())
        }
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::FAILURE,
        Err(message) => {
            eprintln!("suitra: {message}");
            ExitCode::FAILURE
        }
    }
}
