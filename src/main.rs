//! suitra command line

use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;
use suitra::cap_array::{self, Placement, CELL_NAME, PORTS};
use suitra::design::Design;
use suitra::{gds, layout_check, lef, netlist};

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
    },
    /// Write the GDS and LEF views
    Layout {
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/views")]
        lef: PathBuf,
    },
    /// Check the capacitor array's placement in its GDS
    CheckLayout {
        #[arg(default_value = "build/gds/mx2_cap_array.gds")]
        gds: PathBuf,
    },
}

fn run(cli: Cli) -> Result<bool, String> {
    let design = Design::load(&cli.design)?;
    let source = cli.design.display().to_string();
    let placement = Placement::new(&design)?;
    match cli.command {
        Command::Netlist { out } => {
            let path = out.join(format!("{CELL_NAME}.spice"));
            suitra::write_text(&path, &netlist::cap_array(&design, &placement, &source))?;
            println!("wrote {}", path.display());
            Ok(true)
        }
        Command::Layout {
            gds: gds_dir,
            lef: lef_dir,
        } => {
            let drawing = cap_array::draw(&design, &placement)?;
            let gds_path = gds_dir.join(format!("{CELL_NAME}.gds"));
            gds::write(&drawing, &gds_path)?;
            println!("wrote {} ({} shapes)", gds_path.display(), drawing.shapes.len());
            let lef_path = lef_dir.join(format!("{CELL_NAME}.lef"));
            lef::write(&drawing, &PORTS, &lef_path, &source)?;
            println!("wrote {}", lef_path.display());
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
