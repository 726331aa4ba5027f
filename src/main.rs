use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use pad_tables::checks::{columns, round_trip, study};
use pad_tables::config::{Point, Request};
use pad_tables::run::kit::Kit;
use pad_tables::{build, playback, surrogate};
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
        /// Every table, or the I-V tables alone of the corners named with --corners
        #[arg(long, value_enum, default_value = "all")]
        tables: build::Tables,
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
    /// Write a behavioural SPICE driver of one column of a written model
    Playback {
        model: PathBuf,
        /// typ, min or max
        #[arg(long, default_value = "typ")]
        column: String,
        /// Time of the rising edge's input 50 % point, in seconds
        #[arg(long)]
        rise: f64,
        /// Time of the falling edge's input 50 % point, in seconds
        #[arg(long)]
        fall: f64,
        #[arg(long)]
        out: PathBuf,
    },
    /// Write the I-V tables that the trained surrogate predicts, with no ngspice run
    Predict {
        request: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// The point to predict; without it, the request's typ, min and max columns
        #[arg(long, requires = "temperature", allow_negative_numbers = true)]
        vddio: Option<f64>,
        #[arg(long, requires = "vddio", allow_negative_numbers = true)]
        temperature: Option<f64>,
        /// Output file, by default build/surrogate/predicted.ibs
        #[arg(long)]
        out: Option<PathBuf>,
    },
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Build {
            request: path,
            build: folder,
            workers,
            corners,
            tables,
        } => {
            let request = Request::load(path.as_deref())?;
            let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
            let kit = Kit::open(pdk_root.as_deref(), &request.kit)?;
            let label = path
                .as_deref()
                .map(Path::display)
                .map(|p| p.to_string())
                .unwrap_or_default();
            // The surrogate's first round runs beside the corners' decks
            let beside = if corners.is_empty() {
                let netlist = kit.write_prepared(&folder)?;
                surrogate::first_round_jobs(&request, &kit, &netlist)?
            } else {
                Vec::new()
            };
            let outputs = build::build(
                &request, &label, &kit, &folder, workers, &corners, tables, &beside,
            )?;
            for file in &outputs.files {
                println!("wrote {}", file.display());
            }
            for miss in &outputs.misses {
                println!("miss: {miss}");
            }
            if corners.is_empty() {
                let started = std::time::Instant::now();
                let trained = surrogate::build(&request, &label, &kit, &folder, workers)?;
                println!(
                    "surrogate at {} from {} points in {:.0} s, stopped at {}",
                    surrogate::CORNER,
                    trained.surrogate.samples.len(),
                    started.elapsed().as_secs_f64(),
                    trained.stop
                );
            }
            Ok(())
        }
        Command::Check {
            request: path,
            build: folder,
        } => {
            let request = Request::load(path.as_deref())?;
            let count = round_trip::check(&request, &folder)?;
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
        Command::Predict {
            request: path,
            build: folder,
            vddio,
            temperature,
            out,
        } => {
            let request = Request::load(path.as_deref())?;
            let training = surrogate::training_path(&folder);
            let text = std::fs::read_to_string(&training)
                .map_err(|error| anyhow::anyhow!("cannot read {}: {error}", training.display()))?;
            let samples = surrogate::read_training(&request, &text)
                .with_context(|| training.display().to_string())?;
            let model = surrogate::Surrogate::fit(&request, samples)?;
            let columns = match (vddio, temperature) {
                (Some(vddio), Some(temp)) => vec![Point { vddio, temp }],
                _ => (0..3)
                    .map(|column| Point {
                        vddio: request.vddio.values()[column],
                        temp: request.temperature.values()[column],
                    })
                    .collect(),
            };
            let out =
                out.unwrap_or_else(|| surrogate::surrogate_dir(&folder).join("predicted.ibs"));
            let name = out
                .file_name()
                .and_then(|name| name.to_str())
                .ok_or_else(|| anyhow::anyhow!("{} has no file name", out.display()))?
                .to_string();
            let version_path = surrogate::version_path(&folder);
            let version = std::fs::read_to_string(&version_path).map_err(|error| {
                anyhow::anyhow!("cannot read {}: {error}", version_path.display())
            })?;
            let text = surrogate::predicted_file(
                &request,
                &model,
                &columns,
                &name,
                "pad-tables predict",
                version.trim(),
            )?;
            if let Some(parent) = out.parent() {
                std::fs::create_dir_all(parent)?;
            }
            pad_tables::run::pool::write_atomic(&out, text.as_bytes())?;
            for point in &columns {
                for note in surrogate::extrapolation(&request.surrogate, *point) {
                    println!("{note}");
                }
            }
            println!("wrote {}", out.display());
            Ok(())
        }
        Command::Playback {
            model,
            column,
            rise,
            fall,
            out,
        } => {
            let index = playback::COLUMN_NAMES
                .iter()
                .position(|name| *name == column)
                .with_context(|| format!("column {column} is not typ, min or max"))?;
            let text = std::fs::read_to_string(&model)
                .map_err(|error| anyhow::anyhow!("cannot read {}: {error}", model.display()))?;
            let file = pad_tables::ibis::parse(&text)
                .map_err(|error| anyhow::anyhow!("{}: {error}", model.display()))?;
            let [written] = &file.models[..] else {
                anyhow::bail!(
                    "{} holds {} models, not one",
                    model.display(),
                    file.models.len()
                );
            };
            let driver =
                playback::model_driver(written, index, rise, fall, &model.display().to_string())
                    .with_context(|| model.display().to_string())?;
            pad_tables::run::pool::write_atomic(&out, driver.as_bytes())?;
            println!("wrote {}", out.display());
            Ok(())
        }
        Command::Parse { files } => {
            if files.is_empty() {
                anyhow::bail!("no file named");
            }
            for file in &files {
                println!("{}", round_trip::parse_report(file)?);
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
            // Coefficients that cannot be solved are a failing playback figure, not a crash
            if error.downcast_ref::<playback::Unsolved>().is_some() {
                ExitCode::from(3)
            } else {
                ExitCode::FAILURE
            }
        }
    }
}
