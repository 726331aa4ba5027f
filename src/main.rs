use anyhow::Result;
use clap::{Parser, Subcommand};
use pad_tables::{build, check, columns, config::Request, kit::Kit, study};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(
    name = "pad-tables",
    about = "IBIS models of the sky130 GPIO pad from ngspice runs"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the request (the built-in default without one) and write its models
    Build {
        request: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// ngspice runs at once; 0 takes the request's, then one per core
        #[arg(long, default_value_t = 0)]
        workers: usize,
        /// Characterise only these corners and write their own models, without the envelope
        #[arg(long, value_delimiter = ',')]
        corners: Vec<String>,
    },
    /// Parse every written model, write it again and compare with the built tables
    Check {
        request: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Time-step study of the waveform transients at the request's point
    StepStudy {
        request: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Corners to study, comma separated
        #[arg(long, value_delimiter = ',', default_value = "tt,ss,ff")]
        corners: Vec<String>,
        #[arg(long, default_value_t = 0)]
        workers: usize,
    },
    /// Parse IBIS files; a file pad-tables wrote must also write back to the same bytes
    Parse { files: Vec<PathBuf> },
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Build {
            request: path,
            build: folder,
            workers,
            corners,
        } => {
            let request = Request::load(path.as_deref())?;
            let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
            let kit = Kit::open(pdk_root.as_deref(), &request.kit)?;
            let label = path
                .as_deref()
                .map(Path::display)
                .map(|p| p.to_string())
                .unwrap_or_default();
            let outputs = build::build(&request, &label, &kit, &folder, workers, &corners)?;
            for file in &outputs.files {
                println!("wrote {}", file.display());
            }
            for miss in &outputs.misses {
                println!("miss: {miss}");
            }
            Ok(())
        }
        Command::Check {
            request: path,
            build: folder,
        } => {
            let request = Request::load(path.as_deref())?;
            let count = check::check(&request, &folder)?;
            println!("round trip and tables agree for {count} model file(s)");
            let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
            let kit = Kit::open(pdk_root.as_deref(), &request.kit)?;
            let columns = columns::envelope_check(&request, &kit, &folder)?;
            println!("{columns} envelope columns equal the runs that the report names for them");
            Ok(())
        }
        Command::StepStudy {
            request: path,
            build: folder,
            corners,
            workers,
        } => {
            let request = Request::load(path.as_deref())?;
            let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
            let kit = Kit::open(pdk_root.as_deref(), &request.kit)?;
            print!(
                "{}",
                study::study(&request, &kit, &folder, &corners, workers)?
            );
            Ok(())
        }
        Command::Parse { files } => {
            if files.is_empty() {
                anyhow::bail!("no file named");
            }
            for file in &files {
                println!("{}", check::parse_report(file)?);
            }
            Ok(())
        }
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("pad-tables: {error:#}");
            ExitCode::FAILURE
        }
    }
}
