//! suitra command line

use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;
use suitra::design::Design;
use suitra::doc::pictures;
use suitra::{bench, corners, layout, netlist, sizing, verify};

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
        /// Folder of the netlists that the transistor cells are drawn from
        #[arg(long, default_value = "build/views")]
        views: PathBuf,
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
    /// Check the capacitor array's placement in its GDS, or with --cell a transistor cell against its netlist
    CheckLayout {
        #[arg(default_value = "build/gds/mx2_cap_array.gds")]
        gds: PathBuf,
        /// Transistor cell whose tap rings, row-end dummies and matched pairs to check
        #[arg(long, requires = "netlist")]
        cell: Option<String>,
        /// Netlist that holds the cell's subcircuit
        #[arg(long, requires = "cell")]
        netlist: Option<PathBuf>,
        /// Matched pair whose gate centroids must meet, as two device names such as XPA,XPB; give it once for each pair
        #[arg(long, requires = "cell")]
        pair: Vec<String>,
    },
}

fn run(cli: Cli) -> Result<bool, String> {
    let design = Design::load(&cli.design)?;
    let source = cli.design.display().to_string();
    let every_core = || std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    match cli.command {
        Command::Netlist { out, sizing, limits } => netlist::write_views(&design, &source, &out, &sizing, &limits)?,
        Command::Layout { views, gds, lef } => layout::write(&design, &source, &views, &gds, &lef)?,
        Command::Tables {
            limits,
            out,
            jobs,
            device,
            corner,
            length,
            plot,
        } => sizing::tables::sweep_and_plot(
            &limits,
            device.as_deref(),
            corner.as_deref(),
            length,
            &out,
            jobs,
            plot.as_ref(),
        )?,
        Command::Bench {
            name,
            corner,
            config,
            out,
            views,
        } => bench::run_named(&name, &corner, &config, &out, &views)?,
        Command::Size { limits, tables, out } => return sizing::cells::size(&design, &source, &limits, &tables, &out),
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
                workers: every_core(),
                signoff,
            };
            return verify::verify(&design, &sizing, &limits, &pending, &runner);
        }
        Command::StudyStuck {
            config,
            limits,
            deck,
            idle,
            views,
            out,
        } => verify::stuck_study::run(&config, &limits, &deck, &idle, &views, &out)?,
        Command::StudySettle {
            config,
            limits,
            deck,
            views,
            out,
            jobs,
        } => verify::settle_study::run(&config, &limits, &deck, &views, &out, jobs.unwrap_or_else(every_core))?,
        Command::Bode {
            corner,
            config,
            views,
            out,
            png,
        } => pictures::bode(&corner, &config, &views, &out, &png)?,
        Command::ComparatorPlots {
            corner,
            config,
            limits,
            views,
            verify: verify_dir,
            out,
            histogram,
            waveform,
        } => pictures::comparator(
            &corner,
            &config,
            &limits,
            &views,
            &verify_dir,
            &out,
            (&histogram, &waveform),
        )?,
        Command::StagePlots {
            corner,
            config,
            views,
            out,
            residue,
            error,
        } => pictures::stage(&corner, &config, &views, &out, &residue, &error)?,
        Command::KitFacts => sizing::kit_facts::print(&design)?,
        Command::CheckLayout {
            gds,
            cell,
            netlist,
            pair,
        } => {
            let report = match (cell, netlist) {
                (Some(cell), Some(netlist)) => {
                    let pairs = pair.iter().map(|p| split_pair(p)).collect::<Result<Vec<_>, _>>()?;
                    layout::device_check::check_file(&gds, &cell, &netlist, &pairs)?
                }
                _ => layout::check::check_file(&gds, &design)?,
            };
            print!("{}", report.text());
            return Ok(report.passed());
        }
    }
    Ok(true)
}

/// Two device names of a --pair value
fn split_pair(text: &str) -> Result<(String, String), String> {
    match text.split(',').map(str::trim).collect::<Vec<_>>()[..] {
        [a, b] if !a.is_empty() && !b.is_empty() && a != b => Ok((a.to_string(), b.to_string())),
        _ => Err(format!("--pair {text} does not name two devices, as in --pair XPA,XPB")),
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
