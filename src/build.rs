// Build: decks for every corner and mode, the envelope, IBIS files and the report

use crate::config::{Mode, Request, WaveformSettings, mode};
use crate::deck::{Point, RampSpan, iv_deck, iv_outputs, pad_span};
use crate::envelope::{EdgePicks, Pick, Span, edge_picks, extreme, iv_columns};
use crate::ibis::model::{Component, IbisFile, IvRow, IvTable, Model, Package, Pin, Tmm};
use crate::ibis::model::{Ramp, Rate, Rates};
use crate::ibis::writer;
use crate::kit::{Kit, PAD_CELL};
use crate::plot;
use crate::pool::{Job, Pool, RunResult, write_atomic};
use crate::table::{Curve, IvRamps, Kind, Reduced, clip, dense_curve, ramp_from_columns};
use crate::table::{reduce_columns, round_digits, table_span};
use crate::waveform::{
    Edge, Fixture, FixtureRun, WaveTable, Window, capacitance, capacitance_deck,
    capacitance_output, crossings, edge_of, edges, fixture_run, fixtures, iv_level, ramp_rate,
    reduce_edges, settle_residual, waveform_deck, waveform_outputs, worst_residual,
};
use anyhow::bail;
use anyhow::{Context, Result};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

/// Column names in IBIS order.
pub const COLUMNS: [&str; 3] = ["typ", "min", "max"];

/// One corner at one point: its tables before row selection, its fixture
/// runs and its C_comp.
#[derive(Debug, Clone)]
pub struct PointRun {
    pub corner: String,
    pub point: Point,
    /// Dense curves in `Kind::ALL` order, cut to the table spans
    pub curves: Vec<Curve>,
    pub fixtures: Vec<FixtureRun>,
    pub c_comp: f64,
    /// Times the waveform deck of this corner doubled its window
    pub doublings: usize,
}

impl PointRun {
    pub fn label(&self) -> String {
        format!(
            "{} {} V {} C",
            self.corner, self.point.vddio, self.point.temp
        )
    }

    /// Later of the 50 % crossings of an edge over the run's fixtures.
    pub fn edge_crossing(&self, settings: &WaveformSettings, rising: bool) -> Result<f64> {
        let mut latest = f64::NEG_INFINITY;
        for fixture in &self.fixtures {
            let (edge, from, to) = edge_of(fixture, settings, rising);
            let time = crossings(&edge, from, to, &[0.5]).with_context(|| {
                format!(
                    "{} into the {} fixture",
                    self.label(),
                    fixture.fixture.name()
                )
            })?[0];
            latest = latest.max(time);
        }
        Ok(latest)
    }

    /// The [Ramp] rate of an edge and its 20 and 80 % crossings: rising into
    /// VSSIO and falling into VDDIO, or the only fixture a Model_type has.
    pub fn ramp(&self, settings: &WaveformSettings, rising: bool) -> Result<(Rate, [f64; 2])> {
        let wanted = if rising {
            Fixture::Vssio
        } else {
            Fixture::Vddio
        };
        let fixture = self
            .fixtures
            .iter()
            .find(|run| run.fixture == wanted)
            .or(self.fixtures.first())
            .with_context(|| format!("{} has no waveform fixture", self.label()))?;
        let (edge, from, to) = edge_of(fixture, settings, rising);
        let times = crossings(&edge, from, to, &[0.2, 0.8])?;
        let rate =
            ramp_rate(&edge, from, to).with_context(|| format!("[Ramp] of {}", self.label()))?;
        Ok((rate, [times[0], times[1]]))
    }
}

/// The runs behind every column of a model. Indices point into the build's runs.
#[derive(Debug, Clone, PartialEq)]
pub struct Sources {
    pub typ: usize,
    /// Spans of the min and max columns of each table, in `Kind::ALL` order
    pub iv: Vec<[Vec<Span>; 2]>,
    /// Rising, then falling
    pub edges: [EdgePicks; 2],
    /// Runs of the slowest and fastest [Ramp] rate, rising then falling
    pub ramp: [[usize; 2]; 2],
    /// Runs of the least and greatest C_comp
    pub c_comp: [usize; 2],
}

/// Tables of one model: the envelope over every corner, or one corner.
#[derive(Debug, Clone)]
pub struct ModelTables {
    pub mode: Mode,
    /// File stem, the model name with any corner appended
    pub name: String,
    /// "every corner" or the corner's name
    pub scope: String,
    pub vddio: [f64; 3],
    pub temp: [f64; 3],
    pub tables: Vec<Reduced>,
    pub waves: Vec<FixtureTables>,
    pub ramp: Ramp,
    /// 20 and 80 % crossings of the rising and falling [Ramp] edges, typ,
    /// min and max columns
    pub ramp_times: [[[f64; 2]; 3]; 2],
    pub c_comp: [f64; 3],
    pub sources: Sources,
}

/// Both edges into one fixture, with what the report needs of them.
#[derive(Debug, Clone)]
pub struct FixtureTables {
    pub fixture: Fixture,
    /// V_fixture of the typ, min and max columns
    pub v_fixture: [f64; 3],
    pub rising: WaveTable,
    pub falling: WaveTable,
    /// End of each column's run from its settled level, as a share of its
    /// swing: rising, then falling
    pub residual: [[f64; 3]; 2],
    /// Half window of each column's run: rising, then falling
    pub half_window: [[f64; 3]; 2],
    /// Settled levels that each column's I-V tables give into this fixture,
    /// OUT low and high
    pub iv_low: [f64; 3],
    pub iv_high: [f64; 3],
}

impl FixtureTables {
    /// Start and end of each column against its own I-V levels, in % of the
    /// swing: (column, edge, end, written level, I-V level, mismatch).
    pub fn consistency(&self) -> Vec<(&'static str, &'static str, &'static str, f64, f64, f64)> {
        let mut rows = Vec::new();
        for (column, name) in COLUMNS.iter().enumerate() {
            let rising = self.rising.column(column);
            let falling = self.falling.column(column);
            let swing = (self.iv_high[column] - self.iv_low[column]).abs();
            let share = |written: f64, iv: f64| 100.0 * (written - iv).abs() / swing;
            for (edge, end, written, iv) in [
                ("Rising", "start", rising[0].1, self.iv_low[column]),
                (
                    "Rising",
                    "end",
                    rising[rising.len() - 1].1,
                    self.iv_high[column],
                ),
                ("Falling", "start", falling[0].1, self.iv_high[column]),
                (
                    "Falling",
                    "end",
                    falling[falling.len() - 1].1,
                    self.iv_low[column],
                ),
            ] {
                rows.push((*name, edge, end, written, iv, share(written, iv)));
            }
        }
        rows
    }
}

/// An IBIS checker warns when a waveform's level and the I-V tables disagree
/// by more than this share of the swing.
pub const CONSISTENCY_LIMIT: f64 = 2.0;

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

/// File stem of the envelope model (no corner) or of one corner's model.
pub fn model_name(mode: &Mode, corner: Option<&str>) -> String {
    match corner {
        None => mode.model.to_string(),
        Some(corner) => format!("{}_{corner}", mode.model),
    }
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
/// envelope needs every corner, so it is then left out.
pub fn build(
    request: &Request,
    request_label: &str,
    kit: &Kit,
    build: &Path,
    workers: usize,
    only: &[String],
) -> Result<Outputs> {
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
    for name in &request.modes {
        let mode = mode(name)?;
        let runs = characterise(request, kit, &pool, &corners, &mode, &netlist)?;

        // Models
        let mut built = Vec::new();
        if only.is_empty() {
            built.push(envelope_model(request, &mode, &runs)?);
        }
        for corner in &corners {
            built.push(corner_model(request, &mode, &runs, corner)?);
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

/// Every corner's decks, with the points of the request looped inside each.
/// Runs are returned corner by corner, points in request order.
pub fn characterise(
    request: &Request,
    kit: &Kit,
    pool: &Pool,
    corners: &[String],
    mode: &Mode,
    netlist: &Path,
) -> Result<Vec<PointRun>> {
    let points = request.points();

    // Transients first, as they run longest
    let window = Window::new(&request.waveform, 0);
    let mut jobs = Vec::new();
    for corner in corners {
        jobs.push(waveform_job(
            kit, request, corner, mode, &points, &window, netlist,
        )?);
    }
    for corner in corners {
        jobs.push(iv_job(kit, request, corner, mode, &points, netlist)?);
    }
    for corner in corners {
        jobs.push(capacitance_job(
            kit, request, corner, mode, &points, netlist,
        )?);
    }
    let results = pool.run(&jobs)?;
    let count = corners.len();
    let waves = settled_waveforms(
        request,
        kit,
        pool,
        corners,
        mode,
        &points,
        netlist,
        &results[..count],
    )?;
    runs_of(
        request,
        corners,
        mode,
        &results[count..2 * count],
        &results[2 * count..],
        waves,
    )
}

/// Point runs from the finished decks of every corner.
pub fn runs_of(
    request: &Request,
    corners: &[String],
    mode: &Mode,
    iv: &[RunResult],
    capacitance_runs: &[RunResult],
    waves: Vec<(usize, Vec<Vec<FixtureRun>>)>,
) -> Result<Vec<PointRun>> {
    let points = request.points();
    let top = request.vddio.top();
    let mut runs = Vec::new();
    for (index, corner) in corners.iter().enumerate() {
        let (doublings, fixtures_of) = &waves[index];
        for (at, point) in points.iter().enumerate() {
            let context = || {
                format!(
                    "{} at {corner}, {} V, {} C",
                    mode.model, point.vddio, point.temp
                )
            };
            let span = RampSpan::of_sweep(request, pad_span(point.vddio, top));
            let ramps = ramps_of(&iv[index], at, point.vddio, span).with_context(context)?;
            let curves = Kind::ALL
                .iter()
                .map(|&kind| {
                    let (from, to) = table_span(kind, top);
                    clip(&dense_curve(&ramps, kind), kind, from, to)
                })
                .collect::<Result<Vec<_>>>()
                .with_context(context)?;
            let output = capacitance_output(at);
            let columns = capacitance_runs[index]
                .files
                .get(&output)
                .with_context(|| format!("run {} has no {output}", capacitance_runs[index].name))?;
            let c_comp = round_digits(
                capacitance(columns, request.capacitance.edge)
                    .with_context(|| format!("C_comp of {}", context()))?,
            );
            runs.push(PointRun {
                corner: corner.clone(),
                point: *point,
                curves,
                fixtures: fixtures_of[at].clone(),
                c_comp,
                doublings: *doublings,
            });
        }
    }
    Ok(runs)
}

/// Index of a corner's run at a point.
fn run_at(runs: &[PointRun], corner: &str, point: Point) -> Result<usize> {
    runs.iter()
        .position(|run| run.corner == corner && run.point == point)
        .with_context(|| format!("no run of {corner} at {} V, {} C", point.vddio, point.temp))
}

/// Runs of the min and max columns: every run of `corners` at the min or
/// the max supply, over the three temperatures.
fn column_runs(request: &Request, runs: &[PointRun], corners: &[&str]) -> [Vec<usize>; 2] {
    [request.vddio.min, request.vddio.max].map(|vddio| {
        runs.iter()
            .enumerate()
            .filter(|(_, run)| {
                corners.contains(&run.corner.as_str())
                    && run.point.vddio == vddio
                    && request.temperature.values().contains(&run.point.temp)
            })
            .map(|(index, _)| index)
            .collect()
    })
}

/// The model whose typ column is tt at the typ point and whose min and max
/// columns are the envelope over every corner.
pub fn envelope_model(request: &Request, mode: &Mode, runs: &[PointRun]) -> Result<ModelTables> {
    let typ_point = request.points()[0];
    let typ = run_at(runs, "tt", typ_point)
        .context("the typ column is tt, and the kit has no tt corner or it was not run")?;
    let mut corners: Vec<&str> = runs.iter().map(|run| run.corner.as_str()).collect();
    corners.dedup();
    let [min_runs, max_runs] = column_runs(request, runs, &corners);
    assemble(
        request,
        mode,
        runs,
        model_name(mode, None),
        ENVELOPE_SCOPE,
        typ,
        &min_runs,
        &max_runs,
    )
}

/// One corner's own model: that corner at the typ point, with min and max
/// over its own temperatures at the min and max supplies.
pub fn corner_model(
    request: &Request,
    mode: &Mode,
    runs: &[PointRun],
    corner: &str,
) -> Result<ModelTables> {
    let typ = run_at(runs, corner, request.points()[0])?;
    let [min_runs, max_runs] = column_runs(request, runs, &[corner]);
    assemble(
        request,
        mode,
        runs,
        model_name(mode, Some(corner)),
        corner,
        typ,
        &min_runs,
        &max_runs,
    )
}

#[allow(clippy::too_many_arguments)]
fn assemble(
    request: &Request,
    mode: &Mode,
    runs: &[PointRun],
    name: String,
    scope: &str,
    typ: usize,
    min_runs: &[usize],
    max_runs: &[usize],
) -> Result<ModelTables> {
    let context = || format!("model {name}");
    let vddio = request.vddio.values();
    let settings = &request.waveform;

    // I-V tables
    let mut tables = Vec::new();
    let mut iv_sources = Vec::new();
    for (index, &kind) in Kind::ALL.iter().enumerate() {
        let curves: Vec<&Curve> = runs.iter().map(|run| &run.curves[index]).collect();
        let columns = iv_columns(&curves, typ, min_runs, max_runs)
            .with_context(|| format!("[{}] of {}", kind.keyword(), context()))?;
        tables.push(
            reduce_columns(
                [&columns.typ, &columns.min.curve, &columns.max.curve],
                kind,
                vddio,
                &request.sweep,
            )
            .with_context(|| format!("[{}] of {}", kind.keyword(), context()))?,
        );
        iv_sources.push([columns.min.spans, columns.max.spans]);
    }

    // Edges: one run gives every fixture's table of a column
    let mut picks = Vec::new();
    for rising in [true, false] {
        let times = runs
            .iter()
            .map(|run| run.edge_crossing(settings, rising))
            .collect::<Result<Vec<f64>>>()
            .with_context(context)?;
        picks.push(edge_picks(&times, min_runs, max_runs).with_context(context)?);
    }
    let picks = [picks[0], picks[1]];

    // V-T tables
    let mut waves = Vec::new();
    for (at, &fixture) in fixtures(mode.model_type)?.iter().enumerate() {
        let column_tables: Vec<Vec<Reduced>> = (0..3).map(|c| column_of(&tables, c)).collect();
        let mut edge_tables = Vec::new();
        let mut residual = [[0.0; 3]; 2];
        let mut half_window = [[0.0; 3]; 2];
        for (which, pick) in picks.iter().enumerate() {
            let sources = [typ, pick.min, pick.max];
            let mut columns: Vec<Edge> = Vec::new();
            let mut swings = [0.0; 3];
            for (column, &source) in sources.iter().enumerate() {
                let run = runs[source]
                    .fixtures
                    .get(at)
                    .filter(|run| run.fixture == fixture)
                    .with_context(|| {
                        format!("{} has no {} fixture", runs[source].label(), fixture.name())
                    })?;
                let window = Window::of_run(settings, run);
                let (up, down) = edges(run, &window);
                columns.push(if which == 0 { up } else { down });
                swings[column] = run.swing();
                let (rise, fall) = settle_residual(run, &window);
                residual[which][column] = if which == 0 { rise } else { fall };
                half_window[which][column] = window.half;
            }
            let v_fixture = sources.map(|source| fixture.voltage(runs[source].point.vddio));
            edge_tables.push(reduce_edges(
                [&columns[0], &columns[1], &columns[2]],
                swings,
                v_fixture,
                settings,
            ));
        }
        let mut iv_low = [0.0; 3];
        let mut iv_high = [0.0; 3];
        for column in 0..3 {
            let v_fixture = fixture.voltage(vddio[column]);
            iv_low[column] = iv_level(
                &column_tables[column],
                false,
                settings.r_fixture,
                v_fixture,
                vddio[column],
            )
            .with_context(context)?;
            iv_high[column] = iv_level(
                &column_tables[column],
                true,
                settings.r_fixture,
                v_fixture,
                vddio[column],
            )
            .with_context(context)?;
        }
        let falling = edge_tables.pop().expect("two edges");
        let rising = edge_tables.pop().expect("two edges");
        waves.push(FixtureTables {
            fixture,
            v_fixture: vddio.map(|v| fixture.voltage(v)),
            rising,
            falling,
            residual,
            half_window,
            iv_low,
            iv_high,
        });
    }

    // [Ramp]: rising into VSSIO and falling into VDDIO; min and max are the
    // slowest and fastest rate over their columns' runs, as IBIS reads them
    let mut ramp_rates = Vec::new();
    let mut ramp_times = [[[0.0; 2]; 3]; 2];
    let mut ramp_sources = [[0; 2]; 2];
    for which in 0..2 {
        let rising = which == 0;
        let mut slopes = vec![f64::NAN; runs.len()];
        let mut rates = vec![None; runs.len()];
        for &source in std::iter::once(&typ).chain(min_runs).chain(max_runs) {
            let (rate, times) = runs[source].ramp(settings, rising)?;
            slopes[source] = rate.dv / rate.dt;
            rates[source] = Some((rate, times));
        }
        let slowest = extreme(&slopes, min_runs, Pick::Least).context("[Ramp] min")?;
        let fastest = extreme(&slopes, max_runs, Pick::Greatest).context("[Ramp] max")?;
        let column = |source: usize| rates[source].expect("rate of every run of a column");
        ramp_rates.push(Rates {
            typ: column(typ).0,
            min: Some(column(slowest).0),
            max: Some(column(fastest).0),
        });
        ramp_times[which] = [column(typ).1, column(slowest).1, column(fastest).1];
        ramp_sources[which] = [slowest, fastest];
    }
    let ramp = Ramp {
        rising: ramp_rates[0],
        falling: ramp_rates[1],
        r_load: Some(settings.r_fixture),
    };

    // C_comp: the smallest and largest over every run of the model's columns
    let values: Vec<f64> = runs.iter().map(|run| run.c_comp).collect();
    let mut every: Vec<usize> = vec![typ];
    every.extend(min_runs.iter().chain(max_runs));
    every.sort_unstable();
    every.dedup();
    let least = extreme(&values, &every, Pick::Least)?;
    let greatest = extreme(&values, &every, Pick::Greatest)?;

    Ok(ModelTables {
        mode: *mode,
        name,
        scope: scope.to_string(),
        vddio,
        temp: request.temperature.values(),
        tables,
        waves,
        ramp,
        ramp_times,
        c_comp: [values[typ], values[least], values[greatest]],
        sources: Sources {
            typ,
            iv: iv_sources,
            edges: picks,
            ramp: ramp_sources,
            c_comp: [least, greatest],
        },
    })
}

/// One column of every table, as typ-only tables.
fn column_of(tables: &[Reduced], column: usize) -> Vec<Reduced> {
    tables
        .iter()
        .map(|table| Reduced {
            rows: table.column(column),
            min: Vec::new(),
            max: Vec::new(),
            ..table.clone()
        })
        .collect()
}

/// Rows of the pending list for tables that miss their tolerance at the row
/// limit and for settled levels that disagree with the I-V tables.
pub fn model_misses(model: &ModelTables) -> Vec<String> {
    let name = &model.name;
    let mut misses = Vec::new();
    for table in model.tables.iter().filter(|table| table.misses()) {
        misses.push(format!(
            "model:table:{name}/{}  [{}] misses its 4x denser ramp by {:.2} tolerances at {} rows",
            table.kind.keyword().replace(' ', "_"),
            table.kind.keyword(),
            table.worst_ratio,
            table.rows.len()
        ));
    }
    for wave in &model.waves {
        for (edge, table) in [("Rising", &wave.rising), ("Falling", &wave.falling)] {
            if table.misses() {
                misses.push(format!(
                    "model:table:{name}/{edge}_Waveform_{}  [{edge} Waveform] into the {} fixture misses its transient by {:.2} tolerances at {} rows",
                    wave.fixture.name(),
                    wave.fixture.name(),
                    table.worst_ratio,
                    table.rows.len()
                ));
            }
        }
        for (column, edge, end, written, iv, mismatch) in wave.consistency() {
            if mismatch > CONSISTENCY_LIMIT {
                misses.push(format!(
                    "model:consistency:{name}/{edge}_{}_{column}_{end}  [{edge} Waveform] {column} into the {} fixture {end}s at {written} V, its I-V tables give {iv} V: {mismatch:.2} % of the swing",
                    wave.fixture.name(),
                    wave.fixture.name(),
                ));
            }
        }
    }
    misses
}

/// Runs the waveform decks again with a doubled window until every edge of
/// every point has settled, at most `doublings` times. Returns each corner's
/// doublings and its fixture runs, point by point.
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
    let settings = &request.waveform;
    let mut settled: Vec<Option<(usize, Vec<Vec<FixtureRun>>)>> = vec![None; corners.len()];
    let mut open: Vec<(usize, RunResult)> = first.iter().cloned().enumerate().collect();
    for doublings in 0..=settings.doublings {
        let window = Window::new(settings, doublings);
        let mut again = Vec::new();
        for (index, result) in open {
            let corner = &corners[index];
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
                    "waveform run {} at {corner} did not settle: after {doublings} doublings \
                     (half window {:.3e} s) an edge into the {} fixture at {} V, {} C ends \
                     {:.2} % of the swing from its DC level, against {:.2} %",
                    result.name,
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
            .map(|&index| {
                waveform_job(
                    kit,
                    request,
                    &corners[index],
                    mode,
                    points,
                    &longer,
                    netlist,
                )
            })
            .collect::<Result<Vec<_>>>()?;
        open = again.into_iter().zip(pool.run(&jobs)?).collect();
    }
    settled
        .into_iter()
        .zip(corners)
        .map(|(runs, corner)| {
            runs.with_context(|| format!("no settled waveforms of {} at {corner}", mode.model))
        })
        .collect()
}

/// Every fixture's run of point `index` of a waveform deck.
pub fn fixture_runs(
    result: &RunResult,
    mode: &Mode,
    index: usize,
    vddio: f64,
    window: &Window,
) -> Result<Vec<FixtureRun>> {
    fixtures(mode.model_type)?
        .iter()
        .map(|&fixture| {
            let [high, wave] = [
                format!("high_{index}_{}.txt", fixture.name()),
                format!("wave_{index}_{}.txt", fixture.name()),
            ]
            .map(|file| {
                result
                    .files
                    .get(&file)
                    .with_context(|| format!("run {} has no {file}", result.name))
            });
            fixture_run(high?, wave?, fixture, vddio, window)
                .with_context(|| format!("{} fixture of run {}", fixture.name(), result.name))
        })
        .collect()
}

/// Files whose contents enter a deck's cache key: the netlist and the library section.
pub fn deck_inputs(kit: &Kit, corner: &str, netlist: &Path) -> Result<Vec<PathBuf>> {
    let mut inputs = vec![netlist.to_path_buf()];
    inputs.extend(kit.section_files(corner)?);
    Ok(inputs)
}

/// The I-V deck of one corner and mode as a pool job.
pub fn iv_job(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    netlist: &Path,
) -> Result<Job> {
    Ok(Job {
        name: format!("iv-{corner}-{}", mode.name),
        deck: iv_deck(
            kit,
            request,
            corner,
            mode,
            points,
            &points
                .iter()
                .map(|point| {
                    RampSpan::of_sweep(request, pad_span(point.vddio, request.vddio.top()))
                })
                .collect::<Vec<_>>(),
        )?,
        inputs: deck_inputs(kit, corner, netlist)?,
        outputs: (0..points.len()).flat_map(iv_outputs).collect(),
    })
}

/// The waveform deck of one corner and mode as a pool job.
pub fn waveform_job(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    window: &Window,
    netlist: &Path,
) -> Result<Job> {
    let fixtures = fixtures(mode.model_type)?;
    Ok(Job {
        name: format!("waveform-{corner}-{}", mode.name),
        deck: waveform_deck(kit, request, corner, mode, points, window)?,
        inputs: deck_inputs(kit, corner, netlist)?,
        outputs: (0..points.len())
            .flat_map(|index| waveform_outputs(index, fixtures))
            .collect(),
    })
}

/// The C_comp deck of one corner and mode as a pool job.
pub fn capacitance_job(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    netlist: &Path,
) -> Result<Job> {
    Ok(Job {
        name: format!("capacitance-{corner}-{}", mode.name),
        deck: capacitance_deck(kit, request, corner, mode, points)?,
        inputs: deck_inputs(kit, corner, netlist)?,
        outputs: (0..points.len()).map(capacitance_output).collect(),
    })
}

/// The three ramps of point `index`; `top` is the request's largest supply.
pub fn ramps_of(result: &RunResult, index: usize, vddio: f64, span: RampSpan) -> Result<IvRamps> {
    let [off, low, high] = iv_outputs(index);
    let read = |name: &String| {
        let columns = result
            .files
            .get(name)
            .with_context(|| format!("run {} has no {name}", result.name))?;
        ramp_from_columns(columns, (span.start, span.stop), span.points)
            .with_context(|| format!("{name} of run {}", result.name))
    };
    Ok(IvRamps {
        vddio,
        off: read(&off)?,
        low: read(&low)?,
        high: read(&high)?,
    })
}

pub fn iv_table(table: &Reduced) -> IvTable {
    let columns = !table.min.is_empty();
    IvTable {
        rows: table
            .rows
            .iter()
            .enumerate()
            .map(|(index, &(voltage, current))| IvRow {
                voltage,
                current: Tmm {
                    typ: current,
                    min: columns.then(|| table.min[index]),
                    max: columns.then(|| table.max[index]),
                },
            })
            .collect(),
    }
}

fn find(tables: &[Reduced], kind: Kind) -> Option<IvTable> {
    tables.iter().find(|table| table.kind == kind).map(iv_table)
}

/// Opening words of the [Source] line of every file we write.
pub const SOURCE_MARK: &str = "Generated by pad-tables";

pub fn ibis_file(
    request: &Request,
    request_label: &str,
    version: &str,
    model: &ModelTables,
    run_labels: &[String],
) -> IbisFile {
    let mode = &model.mode;
    let command = if request_label.is_empty() {
        "pad-tables build".to_string()
    } else {
        format!("pad-tables build {request_label}")
    };
    let [typ_v, min_v, max_v] = model.vddio;
    let typ_t = model.temp[0];
    let mut temperatures: Vec<String> = Vec::new();
    for temp in [model.temp[1], model.temp[0], model.temp[2]] {
        if !temperatures.contains(&temp.to_string()) {
            temperatures.push(temp.to_string());
        }
    }
    let temperatures = match temperatures.len() {
        1 => temperatures[0].clone(),
        _ => format!(
            "{} and {}",
            temperatures[..temperatures.len() - 1].join(", "),
            temperatures[temperatures.len() - 1]
        ),
    };
    let mut notes = vec![
        "Generated file, do not edit.".to_string(),
        format!(
            "Typ column: corner {}, VDDIO {typ_v} V, VCCD {} V, {typ_t} C.",
            if model.scope == ENVELOPE_SCOPE {
                "tt"
            } else {
                model.scope.as_str()
            },
            request.vccd
        ),
        format!(
            "Min and max columns: over {} at VDDIO {min_v} V (min) and {max_v} V (max), \
             each at {temperatures} C. I-V tables take the smallest and the \
             largest current magnitude at each voltage, each edge the run whose 50 % \
             crossing is latest and earliest, [Ramp] the slowest and the fastest rate and \
             C_comp the smallest and the largest value.",
            if model.scope == ENVELOPE_SCOPE {
                "every corner of the library".to_string()
            } else {
                format!("corner {}", model.scope)
            }
        ),
    ];
    for ((edge, picks), ramp) in ["Rising", "Falling"]
        .iter()
        .zip(&model.sources.edges)
        .zip(&model.sources.ramp)
    {
        notes.push(format!(
            "{edge} edges: min from {}, max from {}; [Ramp] min from {}, max from {}.",
            run_labels[picks.min], run_labels[picks.max], run_labels[ramp[0]], run_labels[ramp[1]]
        ));
    }
    notes.push(format!(
        "V-T tables start at the 50 % point of a {} ps OUT edge. C_comp is the \
         charge over a {} V PAD step at VDDIO / 2 with the driver off.",
        request.waveform.edge * 1e12,
        request.capacitance.step
    ));
    notes.push("The pad is modelled as a bare die pad, so the package is zero.".to_string());
    let three = |values: [f64; 3]| Tmm {
        typ: values[0],
        min: Some(values[1]),
        max: Some(values[2]),
    };
    let file_model = Model {
        c_comp: Some(three(model.c_comp)),
        pulldown: find(&model.tables, Kind::Pulldown),
        pullup: find(&model.tables, Kind::Pullup),
        gnd_clamp: find(&model.tables, Kind::GndClamp),
        power_clamp: find(&model.tables, Kind::PowerClamp),
        ramp: Some(model.ramp.clone()),
        rising: model
            .waves
            .iter()
            .map(|wave| {
                wave.rising
                    .waveform(request.waveform.r_fixture, wave.v_fixture)
            })
            .collect(),
        falling: model
            .waves
            .iter()
            .map(|wave| {
                wave.falling
                    .waveform(request.waveform.r_fixture, wave.v_fixture)
            })
            .collect(),
        ..bare_model(mode, three(model.vddio), three(model.temp))
    };
    file_shell(
        request,
        &command,
        version,
        &format!("{}.ibs", model.name),
        notes,
        file_model,
    )
}

/// A [Model] of the mode with its ranges and nothing measured yet.
pub fn bare_model(mode: &Mode, voltage_range: Tmm, temperature_range: Tmm) -> Model {
    Model {
        name: mode.model.to_string(),
        model_type: mode.model_type.to_string(),
        polarity: Some("Non-Inverting".to_string()),
        enable: Some("Active-Low".to_string()),
        c_comp: None,
        voltage_range,
        temperature_range,
        pulldown: None,
        pullup: None,
        gnd_clamp: None,
        power_clamp: None,
        ramp: None,
        rising: Vec::new(),
        falling: Vec::new(),
    }
}

/// The file around one model: header, [Source], the notes, the component
/// and its pins.
pub fn file_shell(
    request: &Request,
    command: &str,
    version: &str,
    file_name: &str,
    notes: Vec<String>,
    model: Model,
) -> IbisFile {
    IbisFile {
        ibis_ver: "5.1".to_string(),
        file_name: file_name.to_string(),
        file_rev: request.ibis.file_rev.clone(),
        source: vec![
            format!(
                "{SOURCE_MARK} ({command}) from {} runs of {PAD_CELL}",
                version.split_whitespace().next().unwrap_or(version)
            ),
            format!(
                "in the {} process kit, library libs.tech/combined/sky130.lib.spice.",
                request.kit
            ),
        ],
        notes,
        component: Component {
            name: PAD_CELL.to_string(),
            manufacturer: request.ibis.manufacturer.clone(),
            package: Package {
                r_pkg: Tmm::typ_only(0.0),
                l_pkg: Tmm::typ_only(0.0),
                c_pkg: Tmm::typ_only(0.0),
            },
            pins: vec![
                Pin::new("PAD", "PAD", &model.name),
                Pin::new("VDDIO", "VDDIO", "POWER"),
                Pin::new("VSSIO", "VSSIO", "GND"),
            ],
        },
        models: vec![model],
    }
}

/// Scope of the model over every corner.
pub const ENVELOPE_SCOPE: &str = "every corner";

fn csv_number(value: Option<f64>) -> String {
    value.map_or("NA".to_string(), |value| format!("{value:e}"))
}

fn column_value(values: &[f64], index: usize) -> Option<f64> {
    values.get(index).copied()
}

/// Full-precision copy of the rows, for the round-trip check of the writer.
pub fn tables_csv(model: &ModelTables) -> String {
    let mut text = String::from("table,voltage,typ,min,max\n");
    for table in &model.tables {
        for (index, (voltage, current)) in table.rows.iter().enumerate() {
            let _ = writeln!(
                text,
                "{},{voltage:e},{current:e},{},{}",
                table.kind.keyword(),
                csv_number(column_value(&table.min, index)),
                csv_number(column_value(&table.max, index))
            );
        }
    }
    text
}

/// Full-precision copy of the V-T rows, [Ramp] and C_comp, for the same check.
pub fn waveforms_csv(model: &ModelTables) -> String {
    let mut text = String::from("table,v_fixture,time,typ,min,max\n");
    for wave in &model.waves {
        for (keyword, table) in [
            ("Rising Waveform", &wave.rising),
            ("Falling Waveform", &wave.falling),
        ] {
            for (index, (time, voltage)) in table.rows.iter().enumerate() {
                let _ = writeln!(
                    text,
                    "{keyword},{:e},{time:e},{voltage:e},{},{}",
                    wave.v_fixture[0],
                    csv_number(column_value(&table.min, index)),
                    csv_number(column_value(&table.max, index))
                );
            }
        }
    }
    let ramp = &model.ramp;
    let parts: [(&str, fn(Rate) -> f64); 2] = [("dv", |rate| rate.dv), ("dt", |rate| rate.dt)];
    for (name, rates) in [("dV/dt_r", &ramp.rising), ("dV/dt_f", &ramp.falling)] {
        for (part, value) in parts {
            let _ = writeln!(
                text,
                "{name},NA,{part},{:e},{},{}",
                value(rates.typ),
                csv_number(rates.min.map(value)),
                csv_number(rates.max.map(value))
            );
        }
    }
    let [typ, min, max] = model.c_comp;
    let _ = writeln!(text, "C_comp,NA,NA,{typ:e},{min:e},{max:e}");
    text
}

/// Every run of the build, for the check that reads them again.
fn runs_csv(all_runs: &[(Mode, Vec<PointRun>)]) -> String {
    let mut text = String::from("mode,corner,vddio,temperature,doublings\n");
    for (mode, runs) in all_runs {
        for run in runs {
            let _ = writeln!(
                text,
                "{},{},{:e},{:e},{}",
                mode.name, run.corner, run.point.vddio, run.point.temp, run.doublings
            );
        }
    }
    text
}

/// Which run sets each column of each table, over which span.
fn sources_csv(models: &[&ModelTables], runs: &[(Mode, Vec<PointRun>)]) -> String {
    let mut text = String::from("model,table,column,from,to,corner,vddio,temperature\n");
    for model in models {
        let Some((_, runs)) = runs.iter().find(|(mode, _)| mode.model == model.mode.model) else {
            continue;
        };
        for row in source_rows(model, runs) {
            let _ = writeln!(
                text,
                "{},{},{},{},{},{},{},{}",
                model.name,
                row.table,
                row.column,
                row.from,
                row.to,
                row.corner,
                row.vddio,
                row.temp
            );
        }
    }
    text
}

/// One row of the sources table.
pub struct SourceRow {
    pub table: String,
    pub column: &'static str,
    pub from: String,
    pub to: String,
    pub corner: String,
    pub vddio: f64,
    pub temp: f64,
}

/// The run behind every column of a model: spans in volts for I-V tables,
/// whole tables for the edges, [Ramp] and C_comp.
pub fn source_rows(model: &ModelTables, runs: &[PointRun]) -> Vec<SourceRow> {
    let row = |table: String, column: &'static str, from: String, to: String, run: usize| {
        let run = &runs[run];
        SourceRow {
            table,
            column,
            from,
            to,
            corner: run.corner.clone(),
            vddio: run.point.vddio,
            temp: run.point.temp,
        }
    };
    let mut rows = Vec::new();
    for (table, spans) in model.tables.iter().zip(&model.sources.iv) {
        let keyword = format!("[{}]", table.kind.keyword());
        let (first, last) = (table.rows[0].0, table.rows[table.rows.len() - 1].0);
        rows.push(row(
            keyword.clone(),
            "typ",
            format!("{first}"),
            format!("{last}"),
            model.sources.typ,
        ));
        for (column, spans) in ["min", "max"].into_iter().zip(spans) {
            for span in spans {
                rows.push(row(
                    keyword.clone(),
                    column,
                    format!("{:.6}", span.from),
                    format!("{:.6}", span.to),
                    span.run,
                ));
            }
        }
    }
    for (edge, picks) in ["[Rising Waveform]", "[Falling Waveform]"]
        .iter()
        .zip(&model.sources.edges)
    {
        for (column, run) in [
            ("typ", model.sources.typ),
            ("min", picks.min),
            ("max", picks.max),
        ] {
            rows.push(row(edge.to_string(), column, "NA".into(), "NA".into(), run));
        }
    }
    for (keyword, sources) in ["[Ramp] dV/dt_r", "[Ramp] dV/dt_f"]
        .iter()
        .zip(&model.sources.ramp)
    {
        for (column, run) in [
            ("typ", model.sources.typ),
            ("min", sources[0]),
            ("max", sources[1]),
        ] {
            rows.push(row(
                keyword.to_string(),
                column,
                "NA".into(),
                "NA".into(),
                run,
            ));
        }
    }
    for (column, run) in [
        ("typ", model.sources.typ),
        ("min", model.sources.c_comp[0]),
        ("max", model.sources.c_comp[1]),
    ] {
        rows.push(row("C_comp".into(), column, "NA".into(), "NA".into(), run));
    }
    rows
}

/// One line per table, column and run: the run, how many spans it sets, their
/// total width and the widest, widest total first.
fn source_summary(rows: &[SourceRow]) -> Vec<String> {
    struct Share<'a> {
        row: &'a SourceRow,
        spans: usize,
        total: f64,
        widest: (f64, &'a str, &'a str),
    }
    let mut lines = Vec::new();
    let mut groups: Vec<(&str, &str)> = Vec::new();
    for row in rows {
        if !groups.contains(&(row.table.as_str(), row.column)) {
            groups.push((row.table.as_str(), row.column));
        }
    }
    for (table, column) in groups {
        let mut shares: Vec<Share> = Vec::new();
        for row in rows
            .iter()
            .filter(|row| row.table == table && row.column == column)
        {
            let width = match (row.from.parse::<f64>(), row.to.parse::<f64>()) {
                (Ok(from), Ok(to)) => to - from,
                _ => f64::NAN,
            };
            let span = (width, row.from.as_str(), row.to.as_str());
            let same = |share: &&mut Share| {
                share.row.corner == row.corner
                    && share.row.vddio == row.vddio
                    && share.row.temp == row.temp
            };
            match shares.iter_mut().find(|share| same(share)) {
                Some(share) => {
                    share.spans += 1;
                    share.total += width;
                    if width > share.widest.0 {
                        share.widest = span;
                    }
                }
                None => shares.push(Share {
                    row,
                    spans: 1,
                    total: width,
                    widest: span,
                }),
            }
        }
        shares.sort_by(|a, b| b.total.total_cmp(&a.total));
        for share in shares {
            let (total, widest) = if share.total.is_nan() {
                ("NA".to_string(), "whole table".to_string())
            } else {
                (
                    format!("{:.4}", share.total),
                    format!("{} to {}", share.widest.1, share.widest.2),
                )
            };
            let row = share.row;
            lines.push(format!(
                "{table} | {column} | {} | {} | {} | {} | {total} | {widest}",
                row.corner, row.vddio, row.temp, share.spans
            ));
        }
    }
    lines
}

/// Every run's dense curve of one table, with the written columns over them.
fn iv_plot(model: &ModelTables, runs: &[PointRun], index: usize) -> Result<String> {
    let table = &model.tables[index];
    let mut series = Vec::new();
    for run in runs {
        let curve = &run.curves[index];
        series.push(plot::Series {
            label: run.label(),
            group: run.corner.clone(),
            stroke: plot::Stroke::Run,
            points: curve
                .voltage
                .iter()
                .copied()
                .zip(curve.current.iter().copied())
                .collect(),
        });
    }
    for (column, name) in COLUMNS.iter().enumerate() {
        series.push(plot::Series {
            label: format!("{name} column"),
            group: "envelope".to_string(),
            stroke: plot::Stroke::Column,
            points: table.column(column),
        });
    }
    plot::svg(&plot::Plot {
        title: format!(
            "[{}] of {}, every run and the written columns",
            table.kind.keyword(),
            model.name
        ),
        x_label: "V (table convention)".to_string(),
        y_label: "I into the pin (A)".to_string(),
        series,
    })
}

fn report(models: &[&ModelTables], all_runs: &[(Mode, Vec<PointRun>)]) -> String {
    let runs_of = |model: &ModelTables| -> &[PointRun] {
        all_runs
            .iter()
            .find(|(mode, _)| mode.model == model.mode.model)
            .map(|(_, runs)| runs.as_slice())
            .unwrap_or(&[])
    };
    let mut text = String::from(
        "# I-V tables\n\n| model | table | rows | typ full scale (A) | worst interpolation miss / tolerance, any column |\n|---|---|---|---|---|\n",
    );
    for model in models {
        for table in &model.tables {
            let _ = writeln!(
                text,
                "| {} | [{}] | {} | {:.4e} | {:.3} |",
                model.name,
                table.kind.keyword(),
                table.rows.len(),
                table.full_scale,
                table.worst_ratio
            );
        }
    }

    text.push_str(
        "\n# Runs behind each column\n\nFor each table and column, every run that sets it somewhere, with the number of voltage spans it sets, their total width and its widest span, in the table's own voltage convention. `sources.csv` lists every span. Each edge's V-T tables come from one run into every fixture, and [Ramp] and C_comp name one run each.\n\n| model | table | column | corner | VDDIO (V) | T (C) | spans | total width (V) | widest span (V) |\n|---|---|---|---|---|---|---|---|---|\n",
    );
    for model in models {
        for summary in source_summary(&source_rows(model, runs_of(model))) {
            let _ = writeln!(text, "| {} | {summary} |", model.name);
        }
    }

    text.push_str(
        "\n# V-T tables\n\n| model | table | fixture | rows | typ DC swing (V) | half windows typ / min / max (s) | ends from settled level typ / min / max (% of swing) | worst row miss / tolerance |\n|---|---|---|---|---|---|---|---|\n",
    );
    for model in models {
        for wave in &model.waves {
            for (which, (keyword, table)) in [
                ("Rising Waveform", &wave.rising),
                ("Falling Waveform", &wave.falling),
            ]
            .into_iter()
            .enumerate()
            {
                let halves = wave.half_window[which]
                    .map(|half| format!("{half:.3e}"))
                    .join(" / ");
                let ends = wave.residual[which]
                    .map(|share| format!("{:.3}", share * 100.0))
                    .join(" / ");
                let _ = writeln!(
                    text,
                    "| {} | [{keyword}] | {} | {} | {:.4} | {halves} | {ends} | {:.3} |",
                    model.name,
                    wave.fixture.name(),
                    table.rows.len(),
                    table.swing,
                    table.worst_ratio
                );
            }
        }
    }

    text.push_str("\n# [Ramp] and C_comp\n\nThe 20 and 80 % crossings are from the OUT edge's 50 % point; an 80 % point far past the 50 % point sits on the edge's slow tail.\n\n| model | column | dV/dt_r | 20 / 80 % rising (s) | dV/dt_f | 20 / 80 % falling (s) | C_comp (F) |\n|---|---|---|---|---|---|---|\n");
    for model in models {
        let ramp = &model.ramp;
        for (column, name) in COLUMNS.iter().enumerate() {
            let pick = |rates: &Rates| match column {
                1 => rates.min.unwrap_or(rates.typ),
                2 => rates.max.unwrap_or(rates.typ),
                _ => rates.typ,
            };
            let (rising, falling) = (pick(&ramp.rising), pick(&ramp.falling));
            let [rise_times, fall_times] =
                [model.ramp_times[0][column], model.ramp_times[1][column]];
            let _ = writeln!(
                text,
                "| {} | {name} | {:.4} V / {:.4e} s | {:.4e} / {:.4e} | {:.4} V / {:.4e} s | {:.4e} / {:.4e} | {:.4e} |",
                model.name,
                rising.dv,
                rising.dt,
                rise_times[0],
                rise_times[1],
                falling.dv,
                falling.dt,
                fall_times[0],
                fall_times[1],
                model.c_comp[column]
            );
        }
    }

    let _ = writeln!(
        text,
        "\n# Settled levels against the I-V tables\n\nEach V-T column's first and last row against the level at which the same column's I-V tables meet the same fixture. Above {CONSISTENCY_LIMIT} % of the swing a row goes to the pending list.\n\n| model | table | fixture | column | row | written (V) | I-V tables (V) | mismatch (% of swing) |\n|---|---|---|---|---|---|---|---|"
    );
    for model in models {
        for wave in &model.waves {
            for (column, edge, end, written, iv, mismatch) in wave.consistency() {
                let _ = writeln!(
                    text,
                    "| {} | [{edge} Waveform] | {} | {column} | {end} | {written:.5} | {iv:.5} | {mismatch:.3} |",
                    model.name,
                    wave.fixture.name()
                );
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::model::Rate;

    fn table(rows: &[(f64, f64)]) -> WaveTable {
        WaveTable {
            rows: rows.to_vec(),
            min: rows.iter().map(|row| row.1).collect(),
            max: rows.iter().map(|row| row.1).collect(),
            swing: 2.0,
            worst_ratio: 0.5,
        }
    }

    /// A model whose rising table into VSSIO ends `end` V off the I-V level of
    /// 2 V, on a 2 V swing.
    fn model(end: f64) -> ModelTables {
        let rate = Rates {
            typ: Rate { dv: 1.2, dt: 1e-9 },
            min: None,
            max: None,
        };
        let mut rising = table(&[(0.0, 0.0), (1e-9, 2.0)]);
        rising.rows[1].1 += end;
        ModelTables {
            mode: mode("strong_fast").unwrap(),
            name: "gpiov2_strong_fast_tt".to_string(),
            scope: "tt".to_string(),
            vddio: [3.3; 3],
            temp: [25.0; 3],
            tables: Vec::new(),
            waves: vec![FixtureTables {
                fixture: Fixture::Vssio,
                v_fixture: [0.0; 3],
                rising,
                falling: table(&[(0.0, 2.0), (1e-9, 0.0)]),
                half_window: [[1e-9; 3]; 2],
                residual: [[0.0; 3]; 2],
                iv_low: [0.0; 3],
                iv_high: [2.0; 3],
            }],
            ramp: Ramp {
                rising: rate,
                falling: rate,
                r_load: Some(50.0),
            },
            ramp_times: [[[0.0, 1e-9]; 3]; 2],
            c_comp: [1e-12; 3],
            sources: Sources {
                typ: 0,
                iv: Vec::new(),
                edges: [EdgePicks { min: 0, max: 0 }; 2],
                ramp: [[0, 0]; 2],
                c_comp: [0, 0],
            },
        }
    }

    #[test]
    fn settled_level_mismatch_just_inside_and_past_two_percent() {
        // 2 % of the 2 V swing is 40 mV
        assert!(model_misses(&model(0.0399)).is_empty());
        let misses = model_misses(&model(0.0401));
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(
            misses[0].starts_with("model:consistency:gpiov2_strong_fast_tt/Rising_vssio_typ_end "),
            "{}",
            misses[0]
        );
        assert!(misses[0].contains("2.00 % of the swing"), "{}", misses[0]);
        // below the level as well as above it
        assert_eq!(model_misses(&model(-0.0401)).len(), 1);

        // the min and max columns are held to their own I-V levels
        let mut low_min = model(0.0);
        low_min.waves[0].rising.min[1] = 2.0 - 0.0401;
        let misses = model_misses(&low_min);
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].contains("Rising_vssio_min_end"), "{}", misses[0]);
        let mut high_max = model(0.0);
        high_max.waves[0].rising.max[1] = 2.0 + 0.0399;
        assert!(model_misses(&high_max).is_empty());
        // its own level 2 mV lower puts the row 41.9 mV off
        high_max.waves[0].iv_high[2] -= 0.002;
        assert_eq!(model_misses(&high_max).len(), 1);

        // a V-T table that misses its transient at the row limit is listed too
        let mut missing = model(0.0);
        missing.waves[0].falling.worst_ratio = 1.01;
        let misses = model_misses(&missing);
        assert_eq!(misses.len(), 1);
        assert!(
            misses[0].contains("Falling_Waveform_vssio"),
            "{}",
            misses[0]
        );
    }

    /// Runs of three corners at every point of the default request. Drive
    /// strength and edge speed scale with `strength`, so the weakest run is
    /// also the slowest, and C_comp grows with the run's index.
    fn synthetic_runs(request: &Request, corners: &[(&str, f64)]) -> Vec<PointRun> {
        let top = request.vddio.top();
        let settings = &request.waveform;
        let window = Window::new(settings, 0);
        let mut runs = Vec::new();
        for &(corner, base) in corners {
            for point in request.points() {
                let strength = base * point.vddio / 3.3 * (1.0 - 0.002 * (point.temp - 25.0));
                let curves = Kind::ALL
                    .iter()
                    .map(|&kind| {
                        let (from, to) = table_span(kind, top);
                        let slope = match kind {
                            Kind::Pulldown => 0.02,
                            Kind::Pullup => -0.01,
                            Kind::GndClamp | Kind::PowerClamp => 1e-6,
                        } * strength;
                        Curve {
                            voltage: vec![from, 0.5 * (from + to), to],
                            current: vec![slope * from, slope * 0.5 * (from + to), slope * to],
                        }
                    })
                    .collect();
                let tau = 1e-9 / strength;
                let fixtures = [Fixture::Vssio, Fixture::Vddio]
                    .map(|fixture| {
                        let (low, high) = match fixture {
                            Fixture::Vssio => (0.0, 0.9 * point.vddio),
                            Fixture::Vddio => (0.1 * point.vddio, point.vddio),
                        };
                        let time: Vec<f64> = (0..=4000)
                            .map(|k| window.stop() * k as f64 / 4000.0)
                            .collect();
                        let pad = time
                            .iter()
                            .map(|&t| {
                                if t < window.rise_zero() {
                                    low
                                } else if t < window.fall_zero() {
                                    high + (low - high) * (-(t - window.rise_zero()) / tau).exp()
                                } else {
                                    low + (high - low) * (-(t - window.fall_zero()) / tau).exp()
                                }
                            })
                            .collect();
                        FixtureRun {
                            fixture,
                            v_fixture: fixture.voltage(point.vddio),
                            high,
                            low,
                            time,
                            pad,
                        }
                    })
                    .to_vec();
                runs.push(PointRun {
                    corner: corner.to_string(),
                    point,
                    curves,
                    fixtures,
                    c_comp: 1e-12 * (1.0 + 0.01 * runs.len() as f64),
                    doublings: 0,
                });
            }
        }
        runs
    }

    #[test]
    fn envelope_model_names_the_extreme_runs_in_either_order() {
        let request = Request::parse(crate::config::DEFAULT_REQUEST).unwrap();
        let mode = mode("strong_fast").unwrap();
        for corners in [
            [("tt", 1.0), ("ss", 0.8), ("ff", 1.25)],
            [("ff", 1.25), ("ss", 0.8), ("tt", 1.0)],
        ] {
            let runs = synthetic_runs(&request, &corners);
            let model = envelope_model(&request, &mode, &runs).unwrap();
            let at = |index: usize| {
                let run = &runs[index];
                (run.corner.as_str(), run.point.vddio, run.point.temp)
            };
            assert_eq!(at(model.sources.typ), ("tt", 3.3, 25.0));

            // weakest: ss at 3.0 V and 125 C; strongest: ff at 3.6 V and -40 C
            for spans in &model.sources.iv {
                assert_eq!(spans[0].len(), 1);
                assert_eq!(at(spans[0][0].run), ("ss", 3.0, 125.0));
                assert_eq!(at(spans[1][0].run), ("ff", 3.6, -40.0));
            }
            for picks in &model.sources.edges {
                assert_eq!(at(picks.min), ("ss", 3.0, 125.0));
                assert_eq!(at(picks.max), ("ff", 3.6, -40.0));
            }
            for ramp in &model.sources.ramp {
                assert_eq!(at(ramp[0]), ("ss", 3.0, 125.0));
                assert_eq!(at(ramp[1]), ("ff", 3.6, -40.0));
            }
            let rising = &model.ramp.rising;
            let slope = |rate: Rate| rate.dv / rate.dt;
            assert!(slope(rising.min.unwrap()) < slope(rising.typ));
            assert!(slope(rising.typ) < slope(rising.max.unwrap()));
            let pulldown = &model.tables[0];
            let last = pulldown.rows.len() - 1;
            assert!(pulldown.min[last] < pulldown.rows[last].1);
            assert!(pulldown.max[last] > pulldown.rows[last].1);

            // C_comp grows with the run index: the first and last run of any column
            let columns: Vec<usize> = (0..runs.len())
                .filter(|&index| {
                    let (corner, vddio, _) = at(index);
                    vddio != 3.3 || corner == "tt"
                })
                .collect();
            let (first, last) = (columns[0], columns[columns.len() - 1]);
            assert_eq!(model.sources.c_comp, [first, last]);
            assert_eq!(model.c_comp[1], runs[first].c_comp);
            assert_eq!(model.c_comp[2], runs[last].c_comp);

            // a corner's own model keeps to that corner
            let own = corner_model(&request, &mode, &runs, "ss").unwrap();
            assert_eq!(at(own.sources.typ), ("ss", 3.3, 25.0));
            assert_eq!(at(own.sources.iv[0][1][0].run), ("ss", 3.6, -40.0));
            assert_eq!(at(own.sources.edges[0].min), ("ss", 3.0, 125.0));
        }
    }

    #[test]
    fn envelope_model_needs_tt() {
        let request = Request::parse(crate::config::DEFAULT_REQUEST).unwrap();
        let mode = mode("strong_fast").unwrap();
        let runs = synthetic_runs(&request, &[("ss", 0.8), ("ff", 1.25)]);
        assert!(envelope_model(&request, &mode, &runs).is_err());
        assert!(corner_model(&request, &mode, &runs, "nokit").is_err());
    }
}
