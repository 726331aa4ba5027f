// I-V surrogate at tt: training by adaptive sampling, prediction at any point

pub mod fit;
pub mod represent;
pub mod shape;

use crate::build::{characterise, pool, report_dir, settle};
use crate::checks::levels::levels;
pub use crate::config::NEIGHBOURHOOD;
use crate::config::{Mode, Point, Request, SurrogateSettings, Sweep, mode};
use crate::ibis::model::{Ramp, Rates, Tmm};
use crate::ibis::writer;
use crate::run::deck::{Analyses, Fixture, RampSpan, Window, fixtures, pad_job, waveform_job};
use crate::run::kit::Kit;
use crate::run::pool::{Job, Pool, write_atomic};
use crate::tables::envelope::column_of;
use crate::tables::file::{bare_model, edge_note, file_shell, iv_table};
use crate::tables::iv::ramps_of;
use crate::tables::iv::{
    Curve, Kind, clip, dense_curve, full_scale, interpolate, reduce, reduce_columns, round_digits,
    table_span,
};
use crate::tables::waveform::{
    Edge, WaveTable, crossings, edge_of, iv_level, ramp_rate, reduce_edge, reduce_edges,
    with_rows_at,
};
use crate::tables::{COLUMNS, CONSISTENCY_LIMIT, c_comp_at};
use anyhow::{Context, Result, bail};
use fit::{Basis, Gp, basis, fit_gp};
use represent::{
    Axis, CURRENT_SCALE, LEVEL_LOW, Levels, decode, encode, falling_levels, level_sign,
    y_to_current,
};
use shape::Shape;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

pub const CORNER: &str = "tt";

/// Temperatures beyond which the kit's models are not characterised.
pub const KIT_TEMPERATURES: [f64; 2] = [-40.0, 125.0];

/// Crossings that the unseen rows time. Their bound is 5 % of the delay,
/// as the floor of 2 ps lies far below every delay of the pad.
const CROSSINGS: [f64; 3] = [0.2, 0.5, 0.8];

/// Bound of a V-T row (the floor, as a share of the swing) and of C_comp.
const ROW_SHARE: f64 = 0.01;
const C_COMP_SHARE: f64 = 0.05;

/// Every training vector of an edge's voltages is rebuilt from its basis
/// within a tenth of the row bound.
/// ln 1.05, the crossing bound on log time
const LOG_CROSSING: f64 = 0.048_790_164_169_432;
const SHARE_FIT: f64 = 0.1 * ROW_SHARE;

/// C_comp is fitted in pF.
const PICO: f64 = 1e12;

/// One simulated point: each table kind's values on its grid, in
/// `Kind::ALL` order, each edge's shape in `edge_slots` order, C_comp and
/// the half window that the point's waveform deck settled in.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub point: Point,
    pub tables: Vec<Vec<f64>>,
    pub edges: Vec<Vec<f64>>,
    pub c_comp: f64,
    pub half: f64,
}

/// The edges of a model: for each fixture of its Model_type, the rising and
/// then the falling edge.
pub fn edge_slots(mode: &Mode) -> Result<Vec<(Fixture, bool)>> {
    Ok(fixtures(mode.model_type)?
        .iter()
        .flat_map(|&fixture| [(fixture, true), (fixture, false)])
        .collect())
}

fn slot_name((fixture, rising): (Fixture, bool)) -> String {
    format!(
        "{} {}",
        if rising { "Rising" } else { "Falling" },
        fixture.name()
    )
}

/// An SVD basis and a process per component, over one stack of vectors.
struct Part {
    basis: Basis,
    processes: Vec<Gp>,
}

impl Part {
    fn fit(
        inputs: &[[f64; 2]],
        vectors: &[Vec<f64>],
        accept: impl Fn(usize, &[f64]) -> bool,
    ) -> Result<Part> {
        let basis = basis(vectors, accept).context("basis")?;
        let coefficients = vectors
            .iter()
            .map(|vector| basis.project(vector))
            .collect::<Result<Vec<Vec<f64>>>>()?;
        let processes = (0..basis.components.len())
            .map(|component| {
                let outputs: Vec<f64> = coefficients.iter().map(|c| c[component]).collect();
                fit_gp(inputs, &outputs)
            })
            .collect::<Result<Vec<Gp>>>()
            .context("coefficients")?;
        Ok(Part { basis, processes })
    }

    /// Predicted vector and each element's variance.
    fn predict(&self, x: [f64; 2]) -> Result<(Vec<f64>, Vec<f64>)> {
        let (means, variances): (Vec<f64>, Vec<f64>) =
            self.processes.iter().map(|gp| gp.predict(x)).unzip();
        let vector = self.basis.reconstruct(&means)?;
        let spread = (0..vector.len())
            .map(|k| {
                self.basis
                    .components
                    .iter()
                    .zip(&variances)
                    .map(|(component, variance)| component[k] * component[k] * variance)
                    .sum()
            })
            .collect();
        Ok((vector, spread))
    }
}

/// A kind's grid values, and for a clamp the voltages at its current levels.
struct KindFit {
    grid: Part,
    levels: Option<(Levels, Part)>,
}

/// An edge's alignment and its voltages on the aligned axis.
struct EdgeFit {
    align: Gp,
    voltages: Part,
}

pub struct Surrogate {
    pub settings: SurrogateSettings,
    pub axis: Axis,
    pub samples: Vec<Sample>,
    fits: Vec<KindFit>,
    tolerance: [f64; 2],
    slots: Vec<(Fixture, bool)>,
    edge_fits: Vec<EdgeFit>,
    c_comp: Gp,
    /// Half window of the predicted tables: the longest any training point used
    pub half: f64,
}

/// Predicted edges of one point, as (time, share of the swing) from the OUT
/// edge's 50 % point, in `edge_slots` order, and C_comp.
pub struct WavePrediction {
    pub edges: Vec<Vec<(f64, f64)>>,
    pub c_comp: f64,
}

fn within(vectors: &[Vec<f64>], bound: f64) -> impl Fn(usize, &[f64]) -> bool + '_ {
    move |table: usize, rebuilt: &[f64]| {
        vectors[table]
            .iter()
            .zip(rebuilt)
            .all(|(own, again)| (own - again).abs() <= bound)
    }
}

/// Predicted tables at one point, with each value's standard deviation in
/// amps, and the largest shift that put the clamps' level voltages in order.
pub struct Prediction {
    pub point: Point,
    pub curves: Vec<Curve>,
    pub sigma: Vec<Vec<f64>>,
    pub level_shift: f64,
}

fn tolerance(sweep: &Sweep, full_scale: f64) -> impl Fn(f64) -> f64 {
    let (point, floor) = (
        sweep.tolerance_point,
        sweep.tolerance_full_scale * full_scale,
    );
    move |current: f64| (point * current.abs()).max(floor)
}

/// Fit coordinates of a point: VDDIO and temperature normalised to the range.
pub fn fit_input(settings: &SurrogateSettings, point: Point) -> [f64; 2] {
    settings.normalise(point.vddio, point.temp)
}

fn currents(y: &[f64]) -> Vec<f64> {
    y.iter().map(|value| CURRENT_SCALE * value.sinh()).collect()
}

impl Surrogate {
    /// Fits every table kind: the fewest SVD components that hold each
    /// training table within a tenth of its tolerance, and one Gaussian
    /// process per component over the normalised (VDDIO, T).
    pub fn fit(request: &Request, samples: Vec<Sample>) -> Result<Self> {
        let (settings, sweep) = (&request.surrogate, &request.sweep);
        let axis = Axis::for_range(settings.vddio[1])?;
        let inputs: Vec<[f64; 2]> = samples
            .iter()
            .map(|sample| fit_input(settings, sample.point))
            .collect();
        let mut fits = Vec::new();
        for (index, &kind) in Kind::ALL.iter().enumerate() {
            let tables: Vec<Vec<f64>> = samples
                .iter()
                .map(|sample| sample.tables[index].clone())
                .collect();
            let scales = samples
                .iter()
                .map(|sample| {
                    let curve = decode(&sample.tables[index], kind, sample.point.vddio, &axis)?;
                    full_scale(&curve, kind, sample.point.vddio)
                })
                .collect::<Result<Vec<f64>>>()?;
            let accept = |table: usize, rebuilt: &[f64]| {
                let within = tolerance(sweep, scales[table]);
                currents(&tables[table])
                    .iter()
                    .zip(currents(rebuilt))
                    .all(|(&own, again)| (again - own).abs() <= 0.1 * within(own))
            };
            let grid = Part::fit(&inputs, &tables, accept)
                .with_context(|| format!("[{}] grid", kind.keyword()))?;

            // Voltages at the levels, each within a tenth of the tolerance
            // of its current through the table's own slope there
            let levels = if level_sign(kind).is_some() {
                let levels = Levels::for_tables(kind, &tables)?;
                let voltages = tables
                    .iter()
                    .zip(&samples)
                    .map(|(table, sample)| {
                        levels.voltages(table, &axis).with_context(|| {
                            format!("at {} V, {} C", sample.point.vddio, sample.point.temp)
                        })
                    })
                    .collect::<Result<Vec<Vec<f64>>>>()?;

                let level_currents = levels.currents();
                let accept = |table: usize, rebuilt: &[f64]| {
                    let within = tolerance(sweep, scales[table]);
                    let own = &voltages[table];
                    levels
                        .slopes(own)
                        .iter()
                        .zip(own.iter().zip(rebuilt))
                        .zip(&level_currents)
                        .all(|((slope, (own, again)), &current)| {
                            (again - own).abs() * slope <= 0.1 * within(current)
                        })
                };
                let part = Part::fit(&inputs, &voltages, accept)
                    .with_context(|| format!("[{}] levels", kind.keyword()))?;
                Some((levels, part))
            } else {
                None
            };
            fits.push(KindFit { grid, levels });
        }

        // Edges and C_comp
        let slots = edge_slots(&mode(&request.modes[0])?)?;
        let mut edge_fits = Vec::new();
        for (slot, &which) in slots.iter().enumerate() {
            let name = slot_name(which);
            let shapes = samples
                .iter()
                .map(|sample| {
                    let vector = sample.edges.get(slot).context("no such edge")?;
                    Shape::from_vector(vector)
                })
                .collect::<Result<Vec<Shape>>>()
                .with_context(|| format!("{name} edges"))?;
            let aligns: Vec<f64> = shapes.iter().map(|shape| shape.align).collect();
            let voltages: Vec<Vec<f64>> =
                shapes.iter().map(|shape| shape.voltages.clone()).collect();
            edge_fits.push(EdgeFit {
                align: fit_gp(&inputs, &aligns).with_context(|| format!("{name} alignment"))?,
                voltages: Part::fit(&inputs, &voltages, within(&voltages, SHARE_FIT))
                    .with_context(|| format!("{name} voltages"))?,
            });
        }
        let c_comp: Vec<f64> = samples.iter().map(|sample| PICO * sample.c_comp).collect();
        let c_comp = fit_gp(&inputs, &c_comp).context("C_comp")?;
        let half = samples.iter().map(|sample| sample.half).fold(0.0, f64::max);

        Ok(Surrogate {
            settings: settings.clone(),
            axis,
            samples,
            fits,
            tolerance: [sweep.tolerance_point, sweep.tolerance_full_scale],
            slots,
            edge_fits,
            c_comp,
            half,
        })
    }

    /// Mean and standard deviation of each edge's shape, and of C_comp in F.
    fn predict_shapes(&self, point: Point) -> Result<(Vec<(Shape, Shape)>, (f64, f64))> {
        let x = fit_input(&self.settings, point);
        let mut shapes = Vec::new();
        for fit in &self.edge_fits {
            let (align, align_variance) = fit.align.predict(x);
            let (voltages, variances) = fit.voltages.predict(x)?;
            shapes.push((
                Shape { align, voltages },
                Shape {
                    align: align_variance.sqrt(),
                    voltages: variances.into_iter().map(f64::sqrt).collect(),
                },
            ));
        }
        let (c_comp, variance) = self.c_comp.predict(x);
        Ok((shapes, (c_comp / PICO, variance.sqrt() / PICO)))
    }

    pub fn predict_waves(&self, point: Point) -> Result<WavePrediction> {
        let (shapes, (c_comp, _)) = self.predict_shapes(point)?;
        let mut edges = Vec::new();
        for ((shape, _), &which) in shapes.iter().zip(&self.slots) {
            edges.push(shape.decode(self.half).with_context(|| {
                format!(
                    "{} edge at {} V, {} C",
                    slot_name(which),
                    point.vddio,
                    point.temp
                )
            })?);
        }
        if !(c_comp > 0.0) {
            bail!(
                "C_comp predicted at {} V, {} C is {c_comp} F",
                point.vddio,
                point.temp
            );
        }
        Ok(WavePrediction { edges, c_comp })
    }

    /// Largest predicted spread over its bound, over every edge figure that
    /// the unseen rows hold and C_comp. A voltage's spread counts against
    /// the time that the edge takes to move by it, where that exceeds the
    /// row bound, as a row is judged after the shift that the crossing
    /// bound allows. A crossing is timed on the edge two standard
    /// deviations above and below the mean as well, so a plateau or knee
    /// within that of a timed level, which moves the crossing by far more
    /// than the slope there says, scores as it would miss.
    fn wave_score(&self, point: Point) -> Result<f64> {
        let (shapes, (c_comp, c_spread)) = self.predict_shapes(point)?;
        let mut worst = c_spread / (C_COMP_SHARE * c_comp.abs());
        for (mean, spread) in &shapes {
            let times = mean.times();
            let samples = &mean.voltages[1..];
            let step = LOG_CROSSING.exp();
            let slope = |at: f64| {
                (shape::value_at(&times, samples, at * step)
                    - shape::value_at(&times, samples, at / step))
                .abs()
                    / (2.0 * LOG_CROSSING)
            };
            for (k, &at) in times.iter().enumerate() {
                let allowance = (slope(at) * LOG_CROSSING).max(ROW_SHARE);
                worst = worst.max(spread.voltages[k + 1] / allowance);
            }
            let bands: Vec<Vec<f64>> = [2.0, -2.0]
                .iter()
                .map(|sign| {
                    samples
                        .iter()
                        .zip(&spread.voltages[1..])
                        .map(|(value, deviation)| value + sign * deviation)
                        .collect()
                })
                .collect();
            let mut crossings = Vec::new();
            for level in CROSSINGS {
                let at = shape::first_crossing(&times, samples, level)
                    .context("a predicted edge never crosses a timed fraction")?;
                let mut drift: f64 = 0.0;
                for band in &bands {
                    let moved = shape::first_crossing(&times, band, level).unwrap_or(self.half);
                    drift = drift.max(0.5 * (moved / at).ln().abs());
                }
                worst = worst.max(spread.align.hypot(drift) / LOG_CROSSING);
                crossings.push((at, drift));
            }

            // [Ramp] takes the time from 20 to 80 %, which the alignment
            // scales and each crossing's drift stretches
            let ((early, early_drift), (late, late_drift)) = (crossings[0], crossings[2]);
            let stretch = (early * early_drift).hypot(late * late_drift) / (late - early);
            worst = worst.max(spread.align.hypot(stretch) / LOG_CROSSING);
        }
        if worst.is_nan() {
            bail!(
                "the edge score at {} V, {} C is not a number",
                point.vddio,
                point.temp
            );
        }
        Ok(worst)
    }

    pub fn predict(&self, point: Point) -> Result<Prediction> {
        let x = fit_input(&self.settings, point);
        let mut curves = Vec::new();
        let mut sigma = Vec::new();
        let mut level_shift: f64 = 0.0;
        for (fit, &kind) in self.fits.iter().zip(&Kind::ALL) {
            let (y, variances) = fit.grid.predict(x)?;
            let spread: Vec<f64> = y
                .iter()
                .zip(&variances)
                .map(|(y, variance)| CURRENT_SCALE * y.cosh() * variance.sqrt())
                .collect();
            let whole = decode(&y, kind, point.vddio, &self.axis)?;
            let (from, to) = table_span(kind, point.vddio);
            if from < whole.voltage[0] || to > whole.voltage[whole.voltage.len() - 1] {
                bail!(
                    "the [{}] table at VDDIO {} V runs from {from} to {to} V, beyond the trained axis, which reaches {} V past each rail",
                    kind.keyword(),
                    point.vddio,
                    self.axis.extent
                );
            }
            let (whole, spread) = match &fit.levels {
                None => (whole, spread),
                Some((levels, part)) => {
                    // The levels take the grid's spread at their voltages
                    let (kept, voltages, shift) = falling_levels(&part.predict(x)?.0);
                    level_shift = level_shift.max(shift);
                    let grid_spread = Curve {
                        voltage: whole.voltage.clone(),
                        current: spread.clone(),
                    };
                    let level_spread = voltages
                        .iter()
                        .map(|&v| interpolate(&grid_spread, v).context("level beyond the grid"))
                        .collect::<Result<Vec<f64>>>()?;
                    levels
                        .merge(&whole, &spread, &kept, &voltages, &level_spread)
                        .with_context(|| format!("at {} V, {} C", point.vddio, point.temp))?
                }
            };
            let spread = Curve {
                voltage: whole.voltage.clone(),
                current: spread,
            };
            curves.push(clip(&whole, kind, from, to)?);
            sigma.push(clip(&spread, kind, from, to)?.current);
        }
        Ok(Prediction {
            point,
            curves,
            sigma,
            level_shift,
        })
    }

    /// Largest predicted error over its bound, over every table, edge and C_comp.
    pub fn score(&self, point: Point) -> Result<f64> {
        let prediction = self.predict(point)?;
        let mut worst: f64 = self.wave_score(point)?;
        for ((curve, sigma), &kind) in prediction
            .curves
            .iter()
            .zip(&prediction.sigma)
            .zip(&Kind::ALL)
        {
            let scale = full_scale(curve, kind, point.vddio)?;
            let (share, floor) = (self.tolerance[0], self.tolerance[1] * scale);
            for (current, spread) in curve.current.iter().zip(sigma) {
                let ratio = spread / (share * current.abs()).max(floor);
                if ratio.is_nan() {
                    bail!(
                        "the score at {} V, {} C is {ratio}",
                        point.vddio,
                        point.temp
                    );
                }
                worst = worst.max(ratio);
            }
        }
        Ok(worst)
    }
}

/// Element `index` (from 1) of the van der Corput sequence in `base`.
pub fn halton(index: usize, base: usize) -> f64 {
    let (mut value, mut scale, mut rest) = (0.0, 1.0, index);
    while rest > 0 {
        scale /= base as f64;
        value += scale * (rest % base) as f64;
        rest /= base;
    }
    value
}

fn distance(a: [f64; 2], b: [f64; 2]) -> f64 {
    ((a[0] - b[0]).powi(2) + (a[1] - b[1]).powi(2)).sqrt()
}

/// The fixed candidate set: Halton points in bases 2 and 3, less those near
/// an unseen point, so that no round trains there.
pub fn candidates(settings: &SurrogateSettings) -> Vec<[f64; 2]> {
    let unseen: Vec<[f64; 2]> = settings
        .unseen
        .iter()
        .map(|&[vddio, temp]| settings.normalise(vddio, temp))
        .collect();
    (1..=settings.candidates)
        .map(|index| [halton(index, 2), halton(index, 3)])
        .filter(|x| unseen.iter().all(|u| distance(*x, *u) >= NEIGHBOURHOOD))
        .collect()
}

/// Notes for a point outside the trained range or the kit's temperatures.
pub fn extrapolation(settings: &SurrogateSettings, point: Point) -> Vec<String> {
    let mut notes = Vec::new();
    let [low, high] = settings.vddio;
    if point.vddio < low || point.vddio > high {
        notes.push(format!(
            "Model extrapolation: VDDIO {} V lies outside the trained range {low} to {high} V.",
            point.vddio
        ));
    }
    let [cold, hot] = settings.temperature;
    if point.temp < cold || point.temp > hot {
        notes.push(format!(
            "Model extrapolation: {} C lies outside the trained range {cold} to {hot} C.",
            point.temp
        ));
    }
    let [kit_cold, kit_hot] = KIT_TEMPERATURES;
    if point.temp < kit_cold || point.temp > kit_hot {
        notes.push(format!(
            "Model extrapolation: {} C lies outside {kit_cold} to {kit_hot} C.",
            point.temp
        ));
    }
    notes
}

/// One round of the sampler: the points it added with their scores before
/// the refit, and the worst candidate's score after it.
pub struct Round {
    pub added: Vec<(Point, f64)>,
    pub worst_before: f64,
    pub worst_after: f64,
}

pub struct Trained {
    pub surrogate: Surrogate,
    pub rounds: Vec<Round>,
    pub stop: String,
}

pub fn surrogate_dir(build: &Path) -> PathBuf {
    build.join("surrogate")
}

pub fn training_path(build: &Path) -> PathBuf {
    surrogate_dir(build).join("training.csv")
}

/// The ngspice version of the training runs, which `predict` names in [Source].
pub fn version_path(build: &Path) -> PathBuf {
    surrogate_dir(build).join("ngspice.txt")
}

/// A training point's ramp over the axis span, in steps of at most the
/// request's ramp step. Its ends are widened to whole microvolts, because
/// ngspice writes the pad voltage to nine digits and a Halton point's span
/// would otherwise read back a little short of itself.
pub fn ramp_span(settings: &SurrogateSettings, axis: &Axis, vddio: f64) -> Result<RampSpan> {
    let (start, stop) = axis.pad_span(vddio);
    let span = ((start * 1e6).floor() / 1e6, (stop * 1e6).ceil() / 1e6);
    RampSpan::stepped(span, settings.ramp_step)
}

/// The decks of one round at tt, and how its points map onto them.
struct RoundJobs {
    jobs: Vec<Job>,
    /// Points with a deck of their own, in deck order
    fresh: Vec<usize>,
    /// Points of the request, whose ramps share the last deck
    shared: Vec<usize>,
    spans: Vec<RampSpan>,
}

/// A new point gets one deck with its ramps, both edges into every fixture
/// and the C_comp step. A point of the request itself (the CI request's
/// envelope point is its grid centre) takes its waveforms and C_comp from
/// the build's tt deck, and all such points of a round ramp in one deck of
/// their own.
fn round_jobs(
    request: &Request,
    kit: &Kit,
    mode: &Mode,
    netlist: &Path,
    points: &[Point],
    round: usize,
) -> Result<RoundJobs> {
    let settings = &request.surrogate;
    let axis = Axis::for_range(settings.vddio[1])?;
    let spans = points
        .iter()
        .map(|point| ramp_span(settings, &axis, point.vddio))
        .collect::<Result<Vec<_>>>()?;
    let requested = request.points();
    let (shared, fresh): (Vec<usize>, Vec<usize>) =
        (0..points.len()).partition(|&index| requested.contains(&points[index]));

    let window = Window::new(&request.waveform, 0);
    let mut jobs = Vec::new();
    for &index in &fresh {
        let analyses = Analyses {
            ramps: Some(vec![spans[index]]),
            window: Some(window),
            capacitance: true,
        };
        jobs.push(pad_job(
            &format!("surrogate-round{round}-{index}"),
            kit,
            request,
            CORNER,
            mode,
            &points[index..=index],
            &analyses,
            netlist,
        )?);
    }
    if !shared.is_empty() {
        let group: Vec<Point> = shared.iter().map(|&index| points[index]).collect();
        let analyses = Analyses::ramps(shared.iter().map(|&index| spans[index]).collect());
        jobs.push(pad_job(
            &format!("surrogate-round{round}-shared"),
            kit,
            request,
            CORNER,
            mode,
            &group,
            &analyses,
            netlist,
        )?);
    }
    Ok(RoundJobs {
        jobs,
        fresh,
        shared,
        spans,
    })
}

/// The first round's decks. A build runs them beside its corners' decks,
/// so no worker waits for the last corner while the training could start.
pub fn first_round_jobs(request: &Request, kit: &Kit, netlist: &Path) -> Result<Vec<Job>> {
    let mode = mode(&request.modes[0])?;
    Ok(round_jobs(request, kit, &mode, netlist, &first_points(request), 0)?.jobs)
}

fn first_points(request: &Request) -> Vec<Point> {
    let settings = &request.surrogate;
    settings
        .first_points()
        .into_iter()
        .map(|x| settings.point(x))
        .collect()
}

/// Runs one round's decks and reads every point's sample.
fn simulate(
    request: &Request,
    kit: &Kit,
    pool: &Pool,
    mode: &Mode,
    netlist: &Path,
    points: &[Point],
    round: usize,
) -> Result<Vec<Sample>> {
    let RoundJobs {
        jobs,
        fresh,
        shared,
        spans,
    } = round_jobs(request, kit, mode, netlist, points, round)?;
    let axis = Axis::for_range(request.surrogate.vddio[1])?;
    let results = pool.run(&jobs)?;
    let alone: Vec<Vec<Point>> = fresh.iter().map(|&index| vec![points[index]]).collect();
    let settled = settle(
        request,
        pool,
        mode,
        &alone,
        &results[..fresh.len()],
        |at| {
            format!(
                "{CORNER}, {} V, {} C",
                alone[at][0].vddio, alone[at][0].temp
            )
        },
        |at, window| waveform_job(kit, request, CORNER, mode, &alone[at], window, netlist),
    )?;
    let built = if shared.is_empty() {
        Vec::new()
    } else {
        characterise(
            request,
            kit,
            pool,
            &[CORNER.to_string()],
            mode,
            netlist,
            &[],
        )?
    };

    let slots = edge_slots(mode)?;
    let mut samples = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let context = || format!("{CORNER} at {} V, {} C", point.vddio, point.temp);

        // Each point's deck and its place in it
        let (ramps_run, at, fixtures, doublings, c_comp) =
            match fresh.iter().position(|&other| other == index) {
                Some(at) => {
                    let (doublings, runs) = &settled[at];
                    let c_comp = c_comp_at(request, &results[at], 0).with_context(context)?;
                    (&results[at], 0, &runs[0], *doublings, c_comp)
                }
                None => {
                    let at = shared
                        .iter()
                        .position(|&other| other == index)
                        .context("a training point is neither new nor shared")?;
                    let run = built
                        .iter()
                        .find(|run| run.point == *point)
                        .with_context(|| format!("the build has no run of {}", context()))?;
                    (
                        &results[fresh.len()],
                        at,
                        &run.fixtures,
                        run.doublings,
                        run.c_comp,
                    )
                }
            };

        let ramps = ramps_of(ramps_run, at, point.vddio, spans[index])?;
        let tables = Kind::ALL
            .iter()
            .map(|&kind| {
                let (from, to) = axis.voltage_span(kind, point.vddio);
                let curve = clip(&dense_curve(&ramps, kind), kind, from, to)?;
                encode(&curve, kind, point.vddio, &axis)
            })
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("tables of {}", context()))?;

        let edges = slots
            .iter()
            .map(|&(fixture, rising)| {
                let run = fixtures
                    .iter()
                    .find(|run| run.fixture == fixture)
                    .with_context(|| format!("no {} fixture", fixture.name()))?;
                let (edge, from, to) = edge_of(run, &request.waveform, rising);
                Ok(Shape::encode(&edge.time, &edge.voltage, from, to)
                    .with_context(|| slot_name((fixture, rising)))?
                    .to_vector())
            })
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("edges of {}", context()))?;

        samples.push(Sample {
            point: *point,
            tables,
            edges,
            c_comp,
            half: Window::new(&request.waveform, doublings).half,
        });
    }
    Ok(samples)
}

/// The request's first round over the range, then rounds that add the
/// worst-scoring candidates until every candidate scores below the stop
/// score or the round or point count is spent.
pub fn train(request: &Request, kit: &Kit, build: &Path, workers: usize) -> Result<Trained> {
    kit.check_corner(CORNER)?;
    let settings = &request.surrogate;
    let mode = mode(&request.modes[0])?;
    let netlist = kit.write_prepared(build)?;
    let pool = pool(request, build, workers)?;

    let first = first_points(request);
    let mut samples = simulate(request, kit, &pool, &mode, &netlist, &first, 0)?;
    let candidates = candidates(settings);
    if candidates.is_empty() {
        bail!("every candidate lies near an unseen point");
    }
    let mut rounds = vec![Round {
        added: first.iter().map(|&point| (point, f64::NAN)).collect(),
        worst_before: f64::NAN,
        worst_after: f64::NAN,
    }];

    let mut surrogate = Surrogate::fit(request, samples.clone())?;
    let stop;
    loop {
        let scores = candidates
            .iter()
            .map(|&x| surrogate.score(settings.point(x)))
            .collect::<Result<Vec<f64>>>()?;
        let worst = scores.iter().copied().fold(0.0, f64::max);
        if let Some(last) = rounds.last_mut() {
            last.worst_after = worst;
        }
        if worst < settings.stop_score {
            stop = format!("every candidate scores below {}", settings.stop_score);
            break;
        }
        if rounds.len() > settings.max_rounds {
            stop = format!("{} rounds after the first", settings.max_rounds);
            break;
        }
        let room = settings.max_points.saturating_sub(samples.len());
        if room == 0 {
            stop = format!("{} points", settings.max_points);
            break;
        }

        let picked = pick(
            &candidates,
            &scores,
            settings.per_round.min(room),
            settings.stop_score,
        );
        let points: Vec<Point> = picked
            .iter()
            .map(|&k| settings.point(candidates[k]))
            .collect();
        samples.extend(simulate(
            request,
            kit,
            &pool,
            &mode,
            &netlist,
            &points,
            rounds.len(),
        )?);
        rounds.push(Round {
            added: points
                .into_iter()
                .zip(picked.iter().map(|&k| scores[k]))
                .collect(),
            worst_before: worst,
            worst_after: f64::NAN,
        });
        surrogate = Surrogate::fit(request, samples.clone())?;
    }
    Ok(Trained {
        surrogate,
        rounds,
        stop,
    })
}

/// Indices of up to `count` candidates, worst score first (the earlier on a
/// tie), each clear of those already picked and none scoring below `stop`.
fn pick(candidates: &[[f64; 2]], scores: &[f64], count: usize, stop: f64) -> Vec<usize> {
    let mut order: Vec<usize> = (0..candidates.len()).collect();
    order.sort_by(|a, b| scores[*b].total_cmp(&scores[*a]).then(a.cmp(b)));
    let mut picked: Vec<usize> = Vec::new();
    for index in order {
        if picked.len() == count || scores[index] < stop {
            break;
        }
        if picked
            .iter()
            .all(|&other| distance(candidates[index], candidates[other]) >= NEIGHBOURHOOD)
        {
            picked.push(index);
        }
    }
    picked
}

/// What the training tables depend on beyond the points themselves.
fn range_line(request: &Request) -> String {
    let settings = &request.surrogate;
    let wave = &request.waveform;
    let step = &request.capacitance;
    let values = [
        request.vccd,
        settings.vddio[0],
        settings.vddio[1],
        settings.temperature[0],
        settings.temperature[1],
        settings.ramp_step,
        wave.r_fixture,
        wave.half_window,
        wave.doublings as f64,
        wave.settle,
        wave.lead,
        wave.edge,
        wave.tmax,
        wave.reltol,
        wave.trtol,
        step.step,
        step.edge,
        step.window,
        step.tmax,
    ];
    let values: Vec<String> = values.iter().map(|value| format!("{value:e}")).collect();
    format!(
        "trained,{},{},{CORNER},{}",
        request.kit,
        request.modes[0],
        values.join(",")
    )
}

/// Names of a point's lines in the training file, in order: the I-V tables,
/// the edges, C_comp and the half window.
fn line_names(mode: &Mode) -> Result<Vec<String>> {
    let mut names: Vec<String> = Kind::ALL
        .iter()
        .map(|kind| kind.keyword().to_string())
        .collect();
    names.extend(edge_slots(mode)?.into_iter().map(slot_name));
    names.push("C_comp".to_string());
    names.push("Half window".to_string());
    Ok(names)
}

/// Training tables as text: the kit, mode, corner, VCCD, trained range, ramp
/// step and deck settings, then a line per point and table, every value
/// written so that it reads back as the same number.
pub fn training_text(request: &Request, samples: &[Sample]) -> Result<String> {
    let names = line_names(&mode(&request.modes[0])?)?;
    let mut text = range_line(request);
    text.push_str("\nvddio,temperature,table,values\n");
    for sample in samples {
        let scalars = [vec![sample.c_comp], vec![sample.half]];
        let lines = sample.tables.iter().chain(&sample.edges).chain(&scalars);
        if sample.tables.len() + sample.edges.len() + scalars.len() != names.len() {
            bail!(
                "the point at {} V, {} C holds {} tables and {} edges",
                sample.point.vddio,
                sample.point.temp,
                sample.tables.len(),
                sample.edges.len()
            );
        }
        for (values, name) in lines.zip(&names) {
            let values: Vec<String> = values.iter().map(|value| format!("{value:e}")).collect();
            let _ = writeln!(
                text,
                "{:e},{:e},{name},{}",
                sample.point.vddio,
                sample.point.temp,
                values.join(";")
            );
        }
    }
    Ok(text)
}

/// The training tables of a file, which must have been trained for the
/// request's kit, mode, VCCD, range, ramp step and deck settings: the
/// tables, the grid and the fit's coordinates follow from them.
pub fn read_training(request: &Request, text: &str) -> Result<Vec<Sample>> {
    let tables = Kind::ALL.len();
    let mut lines = text.lines().enumerate();
    let Some((_, range)) = lines.next() else {
        bail!("training file is empty");
    };
    if range != range_line(request) {
        bail!(
            "training file was made with \"{range}\" (kit, mode, corner, VCCD, VDDIO and temperature range, ramp step, deck settings), the request gives \"{}\"; build again with this request",
            range_line(request)
        );
    }
    if lines.next().map(|(_, line)| line) != Some("vddio,temperature,table,values") {
        bail!("training file has no header");
    }
    let names = line_names(&mode(&request.modes[0])?)?;
    let mut points: Vec<(Point, Vec<Vec<f64>>)> = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let [vddio, temp, table, values] = fields[..] else {
            bail!("line {}: expected 4 fields", index + 1)
        };
        let number = |field: &str| -> Result<f64> {
            field
                .parse()
                .map_err(|_| anyhow::anyhow!("line {}: cannot read \"{field}\"", index + 1))
        };
        let point = Point {
            vddio: number(vddio)?,
            temp: number(temp)?,
        };
        let position = names
            .iter()
            .position(|name| name == table)
            .with_context(|| format!("line {}: no table {table}", index + 1))?;
        let values = values
            .split(';')
            .map(number)
            .collect::<Result<Vec<f64>>>()?;
        match points.last_mut() {
            Some((own, lines)) if *own == point && lines.len() == position => lines.push(values),
            _ if position == 0 => points.push((point, vec![values])),
            _ => bail!("line {}: tables out of order", index + 1),
        }
    }
    if points.is_empty() || points.iter().any(|(_, lines)| lines.len() != names.len()) {
        bail!("training file does not hold every table of every point");
    }
    points
        .into_iter()
        .map(|(point, mut lines)| {
            let scalar = |values: Vec<f64>, name: &str| match values[..] {
                [value] if value > 0.0 => Ok(value),
                _ => bail!(
                    "the {name} of the point at {} V, {} C is not one positive number",
                    point.vddio,
                    point.temp
                ),
            };
            let half = scalar(lines.pop().expect("every line"), "half window")?;
            let c_comp = scalar(lines.pop().expect("every line"), "C_comp")?;
            let edges = lines.split_off(tables);
            Ok(Sample {
                point,
                tables: lines,
                edges,
                c_comp,
                half,
            })
        })
        .collect()
}

/// A whole model predicted at one point (typ alone) or at three (typ, min
/// and max): the I-V tables, both edges into every fixture, [Ramp] and
/// C_comp. Each edge runs between the levels at which the same column's
/// predicted I-V tables, as written, meet its fixture.
pub fn predicted_file(
    request: &Request,
    surrogate: &Surrogate,
    columns: &[Point],
    file_name: &str,
    command: &str,
    version: &str,
) -> Result<String> {
    let mode = mode(&request.modes[0])?;
    let settings = &request.waveform;
    let three = columns.len() == 3;
    let predictions = columns
        .iter()
        .map(|&point| surrogate.predict(point))
        .collect::<Result<Vec<_>>>()?;
    let mut tables = Vec::new();
    for (index, &kind) in Kind::ALL.iter().enumerate() {
        tables.push(if three {
            reduce_columns(
                [
                    &predictions[0].curves[index],
                    &predictions[1].curves[index],
                    &predictions[2].curves[index],
                ],
                kind,
                [columns[0].vddio, columns[1].vddio, columns[2].vddio],
                &request.sweep,
            )?
        } else {
            reduce(
                &predictions[0].curves[index],
                kind,
                columns[0].vddio,
                &request.sweep,
            )?
        });
    }

    // Edges of each column between its own I-V levels
    let waves = columns
        .iter()
        .map(|&point| surrogate.predict_waves(point))
        .collect::<Result<Vec<_>>>()?;
    let mut edges: Vec<Vec<(Edge, f64, f64)>> = vec![Vec::new(); surrogate.slots.len()];
    for (column, (point, wave)) in columns.iter().zip(&waves).enumerate() {
        let own = column_of(&tables, column);
        for (slot, &(fixture, rising)) in surrogate.slots.iter().enumerate() {
            let v_fixture = fixture.voltage(point.vddio);
            let level = |high: bool| {
                iv_level(&own, high, settings.r_fixture, v_fixture, point.vddio).with_context(
                    || format!("{} at {} V, {} C", COLUMNS[column], point.vddio, point.temp),
                )
            };
            let (from, to) = if rising {
                (level(false)?, level(true)?)
            } else {
                (level(true)?, level(false)?)
            };
            let (time, voltage) = wave.edges[slot]
                .iter()
                .map(|&(t, share)| (t, from + share * (to - from)))
                .unzip();
            edges[slot].push((Edge { time, voltage }, from, to));
        }
    }
    let v_fixtures = |fixture: Fixture| -> [f64; 3] {
        let at = |column: usize| fixture.voltage(columns[column.min(columns.len() - 1)].vddio);
        if three {
            [at(0), at(1), at(2)]
        } else {
            [at(0); 3]
        }
    };
    let table_of = |slot: usize| -> Result<WaveTable> {
        let (fixture, _) = surrogate.slots[slot];
        let own = &edges[slot];
        let table = if three {
            reduce_edges(
                [&own[0].0, &own[1].0, &own[2].0],
                own.iter()
                    .map(|(_, from, to)| to - from)
                    .collect::<Vec<f64>>()
                    .try_into()
                    .expect("three columns"),
                v_fixtures(fixture),
                settings,
            )
        } else {
            reduce_edge(
                &own[0].0,
                own[0].2 - own[0].1,
                v_fixtures(fixture)[0],
                settings,
            )
        };

        // Rows at each column's timed crossings, between its first and last values
        let mut times = Vec::new();
        for (edge, _, _) in own {
            let (first, last) = (edge.voltage[0], edge.voltage[edge.voltage.len() - 1]);
            times.extend(crossings(edge, first, last, &CROSSINGS)?);
        }
        let columns: Vec<&Edge> = own.iter().map(|(edge, _, _)| edge).collect();
        Ok(with_rows_at(&table, &columns, &times))
    };

    // [Ramp] by the rule for simulated edges: rising into VSSIO, falling into VDDIO
    let mut rates = Vec::new();
    for rising in [true, false] {
        let wanted = if rising {
            Fixture::Vssio
        } else {
            Fixture::Vddio
        };
        let slot = surrogate
            .slots
            .iter()
            .position(|&(fixture, edge)| fixture == wanted && edge == rising)
            .or_else(|| surrogate.slots.iter().position(|&(_, edge)| edge == rising))
            .context("no edge for [Ramp]")?;
        let column_rates = edges[slot]
            .iter()
            .map(|(edge, from, to)| ramp_rate(edge, *from, *to))
            .collect::<Result<Vec<_>>>()
            .context("[Ramp] of a predicted edge")?;
        rates.push(Rates {
            typ: column_rates[0],
            min: three.then(|| column_rates[1]),
            max: three.then(|| column_rates[2]),
        });
    }

    let mut notes = vec![
        "Generated file, do not edit.".to_string(),
        format!(
            "Predicted by the surrogate at corner {CORNER} from {} simulated points over VDDIO \
             {} to {} V and {} to {} C, VCCD {} V, with no run at this point. Each V-T table \
             runs between the levels at which its column's I-V tables meet its fixture.",
            surrogate.samples.len(),
            request.surrogate.vddio[0],
            request.surrogate.vddio[1],
            request.surrogate.temperature[0],
            request.surrogate.temperature[1],
            request.vccd
        ),
    ];
    // A point whose predicted spread exceeds a bound is named with its score,
    // as a figure there may miss
    for point in columns {
        let flags = extrapolation(&request.surrogate, *point);
        let score = surrogate.score(*point)?;
        if !flags.is_empty() || score > 1.0 {
            notes.extend(flags);
            notes.push(format!(
                "At {} V, {} C the predicted standard deviation reaches {score:.3} times its bound.",
                point.vddio, point.temp
            ));
        }
    }
    notes.push(edge_note(request));
    notes.push("The pad is modelled as a bare die pad, so the package is zero.".to_string());
    let range = |values: Vec<f64>| match values[..] {
        [typ, min, max] => Tmm {
            typ,
            min: Some(min),
            max: Some(max),
        },
        _ => Tmm::typ_only(values[0]),
    };
    let mut model = bare_model(
        &mode,
        range(columns.iter().map(|point| point.vddio).collect()),
        range(columns.iter().map(|point| point.temp).collect()),
    );
    let mut iv = tables.iter().map(iv_table);
    model.pulldown = iv.next();
    model.pullup = iv.next();
    model.gnd_clamp = iv.next();
    model.power_clamp = iv.next();
    for (slot, &(fixture, rising)) in surrogate.slots.iter().enumerate() {
        let waveform = table_of(slot)
            .with_context(|| slot_name(surrogate.slots[slot]))?
            .waveform(settings.r_fixture, v_fixtures(fixture));
        if rising {
            model.rising.push(waveform);
        } else {
            model.falling.push(waveform);
        }
    }
    model.ramp = Some(Ramp {
        rising: rates[0],
        falling: rates[1],
        r_load: Some(settings.r_fixture),
    });
    model.c_comp = Some(range(
        waves.iter().map(|wave| round_digits(wave.c_comp)).collect(),
    ));

    // Consistent by construction, which this holds to
    for row in levels(&model)? {
        if row.share > CONSISTENCY_LIMIT {
            bail!(
                "{file_name}: [{} Waveform] {} into V_fixture {} V {}s at {} V, its I-V tables give {} V: {:.2} % of the swing",
                row.edge,
                row.column,
                row.v_fixture,
                row.end,
                row.written,
                row.iv,
                row.share
            );
        }
    }
    let file = file_shell(request, command, version, file_name, notes, model);
    writer::try_write(&file).map_err(|error| anyhow::anyhow!("{file_name}: {error}"))
}

/// Trains the surrogate and writes what the unseen-points bench reads: the
/// training tables, one model at each unseen point and the manifest.
pub fn build(
    request: &Request,
    request_label: &str,
    kit: &Kit,
    build: &Path,
    workers: usize,
) -> Result<Trained> {
    let trained = train(request, kit, build, workers)?;
    let folder = surrogate_dir(build);
    fs::create_dir_all(&folder)?;
    write_atomic(
        &training_path(build),
        training_text(request, &trained.surrogate.samples)?.as_bytes(),
    )?;
    let version = pool(request, build, 1)?.version().to_string();
    write_atomic(&version_path(build), format!("{version}\n").as_bytes())?;
    let command = if request_label.is_empty() {
        "pad-tables build".to_string()
    } else {
        format!("pad-tables build {request_label}")
    };

    let settings = &request.surrogate;
    let mut points = Vec::new();
    for (index, &[vddio, temp]) in settings.unseen.iter().enumerate() {
        let name = format!("unseen_{index}.ibs");
        let point = Point { vddio, temp };
        let text = predicted_file(
            request,
            &trained.surrogate,
            &[point],
            &name,
            &command,
            &version,
        )?;
        write_atomic(&folder.join(&name), text.as_bytes())?;
        let path = folder.join(&name).display().to_string();
        points.push(format!(
            "{{\"vddio\": {vddio:?}, \"temperature\": {temp:?}, \"model\": \"{}\"}}",
            path.replace('\\', "\\\\").replace('"', "\\\"")
        ));
    }
    let training: Vec<String> = trained
        .surrogate
        .samples
        .iter()
        .map(|sample| format!("[{:?}, {:?}]", sample.point.vddio, sample.point.temp))
        .collect();
    let manifest = format!(
        "{{\"range\": {{\"vddio\": [{:?}, {:?}], \"temperature\": [{:?}, {:?}]}},\n \"training\": [{}],\n \"points\": [{}]}}\n",
        settings.vddio[0],
        settings.vddio[1],
        settings.temperature[0],
        settings.temperature[1],
        training.join(", "),
        points.join(",\n  ")
    );
    write_atomic(&folder.join("unseen.json"), manifest.as_bytes())?;
    write_atomic(
        &report_dir(build).join("surrogate.md"),
        report(request, &trained)?.as_bytes(),
    )?;
    Ok(trained)
}

fn report(request: &Request, trained: &Trained) -> Result<String> {
    let settings = &request.surrogate;
    let mut text = format!(
        "# Surrogate at {CORNER}\n\nTrained over VDDIO {} to {} V and {} to {} C from {} points in {} rounds; the sampling stopped at {}.\n\n| round | added point (V, C) | score before | worst candidate before / after |\n|---|---|---|---|\n",
        settings.vddio[0],
        settings.vddio[1],
        settings.temperature[0],
        settings.temperature[1],
        trained.surrogate.samples.len(),
        trained.rounds.len(),
        trained.stop
    );
    for (index, round) in trained.rounds.iter().enumerate() {
        for (point, score) in &round.added {
            let _ = writeln!(
                text,
                "| {index} | {:.4}, {:.2} | {} | {} / {:.3} |",
                point.vddio,
                point.temp,
                if score.is_nan() {
                    "first round".to_string()
                } else {
                    format!("{score:.3}")
                },
                if round.worst_before.is_nan() {
                    "NA".to_string()
                } else {
                    format!("{:.3}", round.worst_before)
                },
                round.worst_after
            );
        }
    }

    text.push_str("\n# Fit\n\n| table | part | components | length scales (v, t) of each component |\n|---|---|---|---|\n");
    for (fit, kind) in trained.surrogate.fits.iter().zip(&Kind::ALL) {
        let parts = [
            ("grid", Some(&fit.grid)),
            ("levels", fit.levels.as_ref().map(|(_, part)| part)),
        ];
        for (name, part) in parts {
            let Some(part) = part else { continue };
            let scales: Vec<String> = part
                .processes
                .iter()
                .map(|gp| {
                    let [v, t] = gp.length_scales();
                    format!("{v}, {t}")
                })
                .collect();
            let name = match (&fit.levels, name) {
                (Some((levels, _)), "levels") => format!(
                    "levels ({} of them, {} to {:.4} A)",
                    levels.values.len(),
                    LEVEL_LOW,
                    y_to_current(levels.values[levels.values.len() - 1])
                ),
                _ => name.to_string(),
            };
            let _ = writeln!(
                text,
                "| [{}] | {name} | {} | {} |",
                kind.keyword(),
                part.basis.components.len(),
                scales.join("; ")
            );
        }
    }

    let scales = |gp: &Gp| {
        let [v, t] = gp.length_scales();
        format!("{v}, {t}")
    };
    for (fit, &which) in trained
        .surrogate
        .edge_fits
        .iter()
        .zip(&trained.surrogate.slots)
    {
        let lengths: Vec<String> = fit.voltages.processes.iter().map(scales).collect();
        let _ = writeln!(
            text,
            "| {} edge | alignment | 1 | {} |",
            slot_name(which),
            scales(&fit.align)
        );
        let _ = writeln!(
            text,
            "| {} edge | voltages | {} | {} |",
            slot_name(which),
            fit.voltages.basis.components.len(),
            lengths.join("; ")
        );
    }
    let _ = writeln!(
        text,
        "| C_comp | value | 1 | {} |",
        scales(&trained.surrogate.c_comp)
    );
    let terms: Vec<&str> = trained
        .surrogate
        .c_comp
        .terms()
        .iter()
        .map(|term| term.name())
        .collect();
    let _ = writeln!(
        text,
        "\nEvery process's mean holds the terms {} of the normalised v and t, the most that stay full rank with any one of the {} training points left out.",
        terms.join(", "),
        trained.surrogate.samples.len()
    );
    let _ = writeln!(
        text,
        "\nPredicted V-T tables end at {:.4e} s, the longest half window of a training point.",
        trained.surrogate.half
    );

    text.push_str("\n# Unseen points\n\n| VDDIO (V) | T (C) | nearest training point (normalised distance) | score | largest shift of a clamp level (mV) | extrapolation |\n|---|---|---|---|---|---|\n");
    for &[vddio, temp] in &settings.unseen {
        let point = Point { vddio, temp };
        let x = settings.normalise(vddio, temp);
        let nearest = trained
            .surrogate
            .samples
            .iter()
            .map(|sample| distance(x, settings.normalise(sample.point.vddio, sample.point.temp)))
            .fold(f64::INFINITY, f64::min);
        let shift = trained.surrogate.predict(point)?.level_shift;
        let flags = extrapolation(settings, point);
        let _ = writeln!(
            text,
            "| {vddio} | {temp} | {nearest:.3} | {:.3} | {:.3} | {} |",
            trained.surrogate.score(point)?,
            1e3 * shift,
            if flags.is_empty() {
                "none".to_string()
            } else {
                flags.join(" ")
            }
        );
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::DEFAULT_REQUEST;

    fn request() -> Request {
        Request::parse(DEFAULT_REQUEST).unwrap()
    }

    #[test]
    fn training_ramps_cover_the_axis_to_whole_microvolts() {
        let settings = request().surrogate;
        let axis = Axis::for_range(settings.vddio[1]).unwrap();
        // a Halton point whose span once read back short
        for vddio in [1.65, 3.3, 5.31953125, 5.5] {
            let ramp = ramp_span(&settings, &axis, vddio).unwrap();
            let (start, stop) = axis.pad_span(vddio);
            assert!(ramp.start <= start && ramp.stop >= stop);
            assert!(start - ramp.start < 1e-6 && ramp.stop - stop < 1e-6);
            for end in [ramp.start, ramp.stop] {
                assert!(((end * 1e6).round() - end * 1e6).abs() < 1e-6, "{end}");
                // as wrdata writes it, to nine digits
                let written: f64 = format!("{end:.8e}").parse().unwrap();
                assert!((written - end).abs() < 1e-9, "{end}");
            }
            let steps = (ramp.points - 1) as f64;
            assert!((ramp.stop - ramp.start) / steps <= settings.ramp_step);
            assert!((ramp.stop - ramp.start) / (steps - 1.0) > settings.ramp_step);
        }
    }

    #[test]
    fn rounds_pick_the_worst_clear_candidates() {
        let candidates = [[0.1, 0.1], [0.9, 0.9], [0.15, 0.1], [0.5, 0.5]];
        // unequal scores in both orders
        assert_eq!(pick(&candidates, &[3.0, 2.0, 1.0, 0.5], 2, 0.3), vec![0, 1]);
        assert_eq!(pick(&candidates, &[2.0, 3.0, 1.0, 0.5], 2, 0.3), vec![1, 0]);
        // the second worst lies within 0.1 of the worst, so the next is taken
        assert_eq!(pick(&candidates, &[3.0, 1.0, 2.0, 0.5], 2, 0.3), vec![0, 1]);
        // a tie goes to the earlier candidate
        assert_eq!(pick(&candidates, &[1.0, 2.0, 1.0, 2.0], 1, 0.3), vec![1]);
        // none below the stop score, and no more than asked
        assert_eq!(
            pick(&candidates, &[3.0, 0.31, 0.2, 0.29], 4, 0.3),
            vec![0, 1]
        );
        assert_eq!(
            pick(&candidates, &[0.2, 0.1, 0.2, 0.29], 4, 0.3),
            Vec::<usize>::new()
        );
        assert_eq!(
            pick(&candidates, &[3.0, 2.0, 1.0, 0.5], 0, 0.3),
            Vec::<usize>::new()
        );
        // an infinite score is the worst
        assert_eq!(
            pick(&candidates, &[3.0, f64::INFINITY, 1.0, 0.5], 1, 0.3),
            vec![1]
        );
    }

    #[test]
    fn halton_points_of_the_first_bases() {
        assert_eq!(halton(1, 2), 0.5);
        assert_eq!(halton(2, 2), 0.25);
        assert_eq!(halton(3, 2), 0.75);
        assert_eq!(halton(1, 3), 1.0 / 3.0);
        assert_eq!(halton(4, 3), 1.0 / 9.0 + 1.0 / 3.0);
    }

    #[test]
    fn candidates_keep_clear_of_unseen_points() {
        let settings = request().surrogate;
        let all = settings.candidates;
        let kept = candidates(&settings);
        assert!(kept.len() < all && !kept.is_empty());
        for x in &kept {
            for &[vddio, temp] in &settings.unseen {
                assert!(distance(*x, settings.normalise(vddio, temp)) >= NEIGHBOURHOOD);
            }
        }
    }

    #[test]
    fn extrapolation_just_inside_and_outside_each_limit() {
        let settings = request().surrogate;
        let inside = [
            Point {
                vddio: 1.65,
                temp: 25.0,
            },
            Point {
                vddio: 5.5,
                temp: 25.0,
            },
            Point {
                vddio: 3.3,
                temp: -40.0,
            },
            Point {
                vddio: 3.3,
                temp: 125.0,
            },
        ];
        for point in inside {
            assert!(extrapolation(&settings, point).is_empty(), "{point:?}");
        }
        let outside = [
            (
                Point {
                    vddio: 1.649,
                    temp: 25.0,
                },
                1,
            ),
            (
                Point {
                    vddio: 5.501,
                    temp: 25.0,
                },
                1,
            ),
            (
                Point {
                    vddio: 3.3,
                    temp: -40.1,
                },
                2,
            ),
            (
                Point {
                    vddio: 3.3,
                    temp: 125.1,
                },
                2,
            ),
        ];
        for (point, notes) in outside {
            let flags = extrapolation(&settings, point);
            assert_eq!(flags.len(), notes, "{point:?}: {flags:?}");
            assert!(flags[0].starts_with("Model extrapolation"));
        }

        // a narrower trained range flags its own limits inside the kit's temperatures
        let mut narrow = settings.clone();
        narrow.temperature = [0.0, 85.0];
        assert_eq!(
            extrapolation(
                &narrow,
                Point {
                    vddio: 3.3,
                    temp: 85.1
                }
            )
            .len(),
            1
        );
        assert!(
            extrapolation(
                &narrow,
                Point {
                    vddio: 3.3,
                    temp: 85.0
                }
            )
            .is_empty()
        );
    }

    /// Vectors a(v, t) * shape + b(v, t) * ripple, with a and b bilinear in
    /// the fit's coordinates and all four corner values of each different.
    fn synthetic(x: [f64; 2]) -> Vec<f64> {
        let [v, t] = x;
        let a = 1.0 + 0.2 * v + 0.1 * t + 0.05 * v * t;
        let b = 0.3 - 0.1 * v + 0.2 * t - 0.15 * v * t;
        (0..200)
            .map(|k| {
                let s = -3.0 + 6.0 * k as f64 / 199.0;
                a * (0.01 * s / CURRENT_SCALE).asinh() + b * (3.0 * s).sin()
            })
            .collect()
    }

    #[test]
    fn prediction_off_the_grid_and_in_the_last_intervals() {
        let grid = request().surrogate.first_points();
        let vectors: Vec<Vec<f64>> = grid.iter().map(|&x| synthetic(x)).collect();
        let exact = |table: usize, rebuilt: &[f64]| {
            vectors[table]
                .iter()
                .zip(rebuilt)
                .all(|(own, again)| (own - again).abs() <= 1e-9 * own.abs().max(1.0))
        };
        let part = Part::fit(&grid, &vectors, exact).unwrap();
        assert_eq!(part.basis.components.len(), 2);
        let corners = [[0.0, 0.0], [1.0, 0.0], [0.0, 1.0], [1.0, 1.0]];
        let values: Vec<f64> = corners.iter().map(|&x| synthetic(x)[50]).collect();
        for (k, a) in values.iter().enumerate() {
            assert!(values[k + 1..].iter().all(|b| (a - b).abs() > 0.01));
        }
        for x in [[0.3, 0.7], [0.7, 0.3], [0.8, 0.9], [0.95, 0.6], [0.6, 0.95]] {
            let (predicted, _) = part.predict(x).unwrap();
            for (k, (got, expected)) in predicted.iter().zip(synthetic(x)).enumerate() {
                assert!(
                    (got - expected).abs() <= 1e-6 * expected.abs().max(1.0),
                    "{x:?}, value {k}: {got} against {expected}"
                );
            }
        }
    }

    #[test]
    fn training_text_reads_back_and_rejects_garbled_lines() {
        let sample = |vddio: f64, temp: f64, scale: f64| Sample {
            point: Point { vddio, temp },
            tables: vec![
                vec![0.1 * scale, -2.5e-7],
                vec![1.0],
                vec![2.0, 3.0],
                vec![0.3],
            ],
            edges: (0..4)
                .map(|k| vec![-20.0 + k as f64, scale / 3.0])
                .collect(),
            c_comp: 5.8e-13 * scale,
            half: 1.6e-7,
        };
        let samples = vec![sample(1.65, -40.0, 1.0), sample(5.5, 125.0, 2.0)];
        let request = request();
        let text = training_text(&request, &samples).unwrap();
        assert_eq!(read_training(&request, &text).unwrap(), samples);
        assert!(read_training(&request, &text.replace(";3.333", ";x")).is_err());
        for name in ["Pullup", "Falling vddio", "C_comp", "Half window"] {
            let dropped: String = text
                .lines()
                .filter(|line| !line.contains(name))
                .collect::<Vec<_>>()
                .join("\n");
            assert!(read_training(&request, &dropped).is_err(), "{name}");
        }
        assert!(read_training(&request, "").is_err());
        assert!(read_training(&request, &text.replacen("Pulldown", "Pulldrown", 1)).is_err());
        assert!(
            read_training(&request, &text.replacen("C_comp,5.8e-13", "C_comp,0e0", 1)).is_err()
        );
        assert!(
            read_training(
                &request,
                &text.replacen("Half window,1.6e-7", "Half window,1.6e-7;1", 1)
            )
            .is_err()
        );
        let headless: String = text.lines().skip(1).collect::<Vec<_>>().join("\n");
        assert!(read_training(&request, &headless).is_err());
        let mut short = samples.clone();
        short[1].edges.pop();
        assert!(training_text(&request, &short).is_err());

        // another kit, mode, VCCD, range, ramp step or deck setting is refused
        for change in 0..10 {
            let mut other = request.clone();
            match change {
                0 => other.surrogate.vddio[0] = 1.7,
                1 => other.surrogate.vddio[1] = 5.4,
                2 => other.surrogate.temperature[0] = -39.0,
                3 => other.surrogate.temperature[1] = 124.0,
                4 => other.surrogate.ramp_step = 0.02,
                5 => other.vccd = 1.95,
                6 => other.kit = "nokit".to_string(),
                7 => other.waveform.half_window = 160e-9,
                8 => other.capacitance.step = 0.2,
                _ => other.modes[0] = "strong_slow".to_string(),
            }
            let error = read_training(&other, &text).unwrap_err().to_string();
            assert!(error.contains("build again"), "{error}");
        }
    }
}
