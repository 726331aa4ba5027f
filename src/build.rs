// Build: decks for every corner and mode, the envelope, IBIS files and the report

use crate::config::{Mode, Point, Request, mode};
use crate::ibis::writer;
use crate::report::{iv_plot, report, runs_csv, sources_csv, tables_csv, waveforms_csv};
use crate::run::deck::{Fixture, Window, corner_job, iv_job, waveform_job};
use crate::run::kit::Kit;
use crate::run::pool::{Job, Pool, RunResult, write_atomic};
use crate::tables::envelope::{corner_iv_tables, corner_model, envelope_model};
use crate::tables::file::{ibis_file, iv_file};
use crate::tables::iv::Kind;
use crate::tables::waveform::{FixtureRun, fixture_runs, worst_residual};
use crate::tables::{
    ModelTables, PointRun, iv_misses, model_misses, model_name, ramp_runs_of, runs_of,
};
use anyhow::{Context, Result, bail};
use std::fs;
use std::path::{Path, PathBuf};

/// The tables that a build characterises.
#[derive(Debug, Clone, Copy, PartialEq, Eq, clap::ValueEnum)]
pub enum Tables {
    /// Every table of a model
    All,
    /// The I-V tables alone, for the named corners
    Iv,
}

pub struct Outputs {
    pub files: Vec<PathBuf>,
    pub misses: Vec<String>,
}

pub fn ibis_dir(build: &Path) -> PathBuf {
    build.join("ibis")
}

pub fn report_dir(build: &Path) -> PathBuf {
    build.join("report")
}

pub fn ibis_path(build: &Path, name: &str) -> PathBuf {
    ibis_dir(build).join(format!("{name}.ibs"))
}

pub fn tables_path(build: &Path, name: &str) -> PathBuf {
    report_dir(build).join(format!("{name}.tables.csv"))
}

pub fn waveforms_path(build: &Path, name: &str) -> PathBuf {
    report_dir(build).join(format!("{name}.waveforms.csv"))
}

pub fn runs_path(build: &Path) -> PathBuf {
    report_dir(build).join("runs.csv")
}

/// The pool of a build folder.
pub fn pool(request: &Request, build: &Path, workers: usize) -> Result<Pool> {
    Pool::new(
        build,
        if workers > 0 {
            workers
        } else {
            request.workers
        },
        "ngspice",
    )
}

/// Runs the request and writes every passing model. With `only` the build
/// characterises those corners alone and writes their own models; the
/// envelope needs every corner, so it is then left out. `Tables::Iv` runs
/// the ramps alone and writes each named corner's I-V tables. The jobs
/// `beside` run in the same batch as the first mode's decks, to keep every
/// worker busy, and their results are left in the cache.
#[allow(clippy::too_many_arguments)]
pub fn build(
    request: &Request,
    request_label: &str,
    kit: &Kit,
    build: &Path,
    workers: usize,
    only: &[String],
    tables: Tables,
    beside: &[Job],
) -> Result<Outputs> {
    if tables == Tables::Iv && only.is_empty() {
        bail!("--tables iv needs --corners, as the envelope is made from every table");
    }
    for corner in only {
        kit.check_corner(corner)?;
        if !kit.corners.contains(corner) {
            bail!("{corner} is a section of the library but not a process corner");
        }
    }
    let corners: Vec<String> = if only.is_empty() {
        kit.corners.clone()
    } else {
        only.to_vec()
    };
    let netlist = kit.write_prepared(build)?;
    let pool = pool(request, build, workers)?;
    let version = pool.version().to_string();
    fs::create_dir_all(ibis_dir(build))?;
    fs::create_dir_all(report_dir(build))?;

    let mut files = Vec::new();
    let mut misses = Vec::new();
    let mut models = Vec::new();
    let mut all_runs = Vec::new();
    if tables == Tables::Iv {
        return build_iv(
            request,
            request_label,
            kit,
            build,
            &pool,
            &corners,
            &netlist,
        );
    }
    for (index, name) in request.modes.iter().enumerate() {
        let mode = mode(name)?;
        let beside = if index == 0 { beside } else { &[] };
        let runs = characterise(request, kit, &pool, &corners, &mode, &netlist, beside)?;

        // Models
        let mut built = Vec::new();
        if only.is_empty() {
            built.push(envelope_model(request, &mode, &runs, &pool)?);
        }
        for corner in &corners {
            built.push(corner_model(request, &mode, &runs, corner, &pool)?);
        }
        for model in &built {
            misses.extend(model_misses(model));
            let labels: Vec<String> = runs.iter().map(PointRun::label).collect();
            let file = ibis_file(request, request_label, &version, model, &labels);
            let path = ibis_path(build, &model.name);
            let text = writer::try_write(&file).with_context(|| format!("model {}", model.name))?;
            write_atomic(&path, text.as_bytes())?;
            write_atomic(
                &tables_path(build, &model.name),
                tables_csv(model).as_bytes(),
            )?;
            write_atomic(
                &waveforms_path(build, &model.name),
                waveforms_csv(model).as_bytes(),
            )?;
            files.push(path);
        }
        if only.is_empty() {
            for (index, kind) in Kind::ALL.iter().enumerate() {
                let path = report_dir(build).join(format!(
                    "{}.{}.svg",
                    mode.model,
                    kind.keyword().to_lowercase().replace(' ', "_")
                ));
                write_atomic(&path, iv_plot(&built[0], &runs, index)?.as_bytes())?;
            }
        }
        models.push((built, runs.len()));
        all_runs.push((mode, runs));
    }

    let built: Vec<&ModelTables> = models.iter().flat_map(|(built, _)| built.iter()).collect();
    write_atomic(
        &report_dir(build).join("tables.md"),
        report(&built, &all_runs).as_bytes(),
    )?;
    write_atomic(
        &report_dir(build).join("sources.csv"),
        sources_csv(&built, &all_runs).as_bytes(),
    )?;
    write_atomic(&runs_path(build), runs_csv(&all_runs).as_bytes())?;
    write_atomic(
        &report_dir(build).join("pending.txt"),
        (misses.join("\n") + "\n").as_bytes(),
    )?;
    Ok(Outputs { files, misses })
}

/// Each corner's I-V tables alone, from decks that run the ramps alone.
fn build_iv(
    request: &Request,
    request_label: &str,
    kit: &Kit,
    build: &Path,
    pool: &Pool,
    corners: &[String],
    netlist: &Path,
) -> Result<Outputs> {
    let points = request.points();
    let mut files = Vec::new();
    let mut misses = Vec::new();
    for name in &request.modes {
        let mode = mode(name)?;
        let jobs = corners
            .iter()
            .map(|corner| iv_job(kit, request, corner, &mode, &points, netlist))
            .collect::<Result<Vec<_>>>()?;
        let runs = ramp_runs_of(request, corners, &mode, &pool.run(&jobs)?)?;
        for corner in corners {
            let tables = corner_iv_tables(request, &mode, &runs, corner)?;
            let model = model_name(&mode, Some(corner));
            misses.extend(iv_misses(&model, &tables));
            let file = iv_file(
                request,
                request_label,
                pool.version(),
                &mode,
                corner,
                &tables,
            );
            let path = ibis_path(build, &model);
            let text = writer::try_write(&file).with_context(|| format!("model {model}"))?;
            write_atomic(&path, text.as_bytes())?;
            files.push(path);
        }
    }
    write_atomic(
        &report_dir(build).join("pending.txt"),
        (misses.join("\n") + "\n").as_bytes(),
    )?;
    Ok(Outputs { files, misses })
}

/// One deck a corner, with the points of the request looped inside it,
/// run with the jobs `beside`. Runs are returned corner by corner, points in
/// request order.
pub fn characterise(
    request: &Request,
    kit: &Kit,
    pool: &Pool,
    corners: &[String],
    mode: &Mode,
    netlist: &Path,
    beside: &[Job],
) -> Result<Vec<PointRun>> {
    let points = request.points();
    let window = Window::new(&request.waveform, 0);
    let mut jobs = corners
        .iter()
        .map(|corner| corner_job(kit, request, corner, mode, &points, &window, netlist))
        .collect::<Result<Vec<_>>>()?;
    jobs.extend_from_slice(beside);
    let mut results = pool.run(&jobs)?;
    results.truncate(corners.len());
    let waves = settled_waveforms(
        request, kit, pool, corners, mode, &points, netlist, &results,
    )?;
    runs_of(request, corners, mode, &results, waves)
}

#[allow(clippy::too_many_arguments)]
fn settled_waveforms(
    request: &Request,
    kit: &Kit,
    pool: &Pool,
    corners: &[String],
    mode: &Mode,
    points: &[Point],
    netlist: &Path,
    first: &[RunResult],
) -> Result<Vec<(usize, Vec<Vec<FixtureRun>>)>> {
    let groups = vec![points.to_vec(); corners.len()];
    settle(
        request,
        pool,
        mode,
        &groups,
        first,
        |index| corners[index].clone(),
        |index, window| waveform_job(kit, request, &corners[index], mode, points, window, netlist),
    )
}

/// Runs waveform decks again with a doubled window until every edge of every
/// point has settled, at most `doublings` times. `first` holds the first run
/// of each group of points, and `job` makes a group's deck for a window.
/// Returns each group's doublings and its points' fixture runs.
pub fn settle(
    request: &Request,
    pool: &Pool,
    mode: &Mode,
    groups: &[Vec<Point>],
    first: &[RunResult],
    label: impl Fn(usize) -> String,
    job: impl Fn(usize, &Window) -> Result<Job>,
) -> Result<Vec<(usize, Vec<Vec<FixtureRun>>)>> {
    let settings = &request.waveform;
    let mut settled: Vec<Option<(usize, Vec<Vec<FixtureRun>>)>> = vec![None; groups.len()];
    let mut open: Vec<(usize, RunResult)> = first.iter().cloned().enumerate().collect();
    for doublings in 0..=settings.doublings {
        let window = Window::new(settings, doublings);
        let mut again = Vec::new();
        for (index, result) in open {
            let points = &groups[index];
            let runs = points
                .iter()
                .enumerate()
                .map(|(at, point)| fixture_runs(&result, mode, at, point.vddio, &window))
                .collect::<Result<Vec<_>>>()?;
            let (worst, fixture, at) = runs
                .iter()
                .enumerate()
                .map(|(at, runs)| {
                    let (worst, fixture) = worst_residual(runs, &window);
                    (worst, fixture, at)
                })
                .fold((0.0, Fixture::Vssio, 0), |worst, item| {
                    if item.0 > worst.0 { item } else { worst }
                });
            if !(worst > settings.settle) {
                settled[index] = Some((doublings, runs));
            } else if doublings < settings.doublings {
                again.push(index);
            } else {
                bail!(
                    "waveform run {} at {} did not settle: after {doublings} doublings \
                     (half window {:.3e} s) an edge into the {} fixture at {} V, {} C ends \
                     {:.2} % of the swing from its DC level, against {:.2} %",
                    result.name,
                    label(index),
                    window.half,
                    fixture.name(),
                    points[at].vddio,
                    points[at].temp,
                    worst * 100.0,
                    settings.settle * 100.0
                );
            }
        }
        if again.is_empty() {
            break;
        }
        let longer = Window::new(settings, doublings + 1);
        let jobs = again
            .iter()
            .map(|&index| job(index, &longer))
            .collect::<Result<Vec<_>>>()?;
        open = again.into_iter().zip(pool.run(&jobs)?).collect();
    }
    settled
        .into_iter()
        .enumerate()
        .map(|(index, runs)| {
            runs.with_context(|| {
                format!("no settled waveforms of {} at {}", mode.model, label(index))
            })
        })
        .collect()
}
