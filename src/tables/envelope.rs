// Min and max columns: the envelope over every corner and temperature

use super::iv::interpolate;
use super::iv::{Curve, Kind, Reduced, reduce_columns};
use super::waveform::{
    Edge, FixtureRun, crossings, edge_of, edges, iv_level, reduce_edges, settle_residual,
};
use super::{
    BRACKET_FLOOR, BRACKET_FRACTIONS, Bracket, COLUMNS, ENVELOPE_SCOPE, FixtureTables, ModelTables,
    PointRun, Sources, bracket_share, model_name, ramp_of,
};
use crate::config::{Mode, Point, Request};
use crate::ibis::model::{Ramp, Rate, Rates};
use crate::playback::composite::{
    Switching, column_drive, column_playback, fixture_runs as playback_runs, run_edges,
};
use crate::run::deck::{Window, fixtures};
use crate::run::pool::{Job, Pool};
use anyhow::{Context, Result, bail};

/// Width of the step where the column changes sign between two runs. It
/// stays two rows apart after rounding to six digits up to 10 V.
pub const SIGN_STEP: f64 = 20e-6;

/// Which extreme a column takes. Least is the min column: the smaller
/// current magnitude, the later crossing, the smaller capacitance.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pick {
    Least,
    Greatest,
}

/// A voltage span over which one run sets the column.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Span {
    pub from: f64,
    pub to: f64,
    pub run: usize,
}

/// An envelope curve and the run behind each of its spans. `run` indexes the
/// candidates as given.
#[derive(Debug, Clone, PartialEq)]
pub struct Envelope {
    pub curve: Curve,
    pub spans: Vec<Span>,
}

/// Typ, min and max curves of one I-V table, with the runs behind the min
/// and max columns as indices into the runs given.
#[derive(Debug, Clone, PartialEq)]
pub struct IvColumns {
    pub typ: Curve,
    pub min: Envelope,
    pub max: Envelope,
}

/// Runs behind the composite switching of one edge's min and max columns.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct EdgeSources {
    pub min: Switching,
    pub max: Switching,
}

fn better(pick: Pick, candidate: f64, incumbent: f64, slack: f64) -> bool {
    match pick {
        Pick::Least => candidate.abs() < incumbent.abs() - slack,
        Pick::Greatest => candidate.abs() > incumbent.abs() + slack,
    }
}

/// The run that `pick` prefers at one voltage, keeping `incumbent` on a tie
/// and otherwise the first in order. Values within `slack` of each other tie.
fn preferred(pick: Pick, values: &[f64], incumbent: Option<usize>, slack: f64) -> usize {
    let mut best = incumbent.unwrap_or(0);
    for (index, &value) in values.iter().enumerate() {
        if better(pick, value, values[best], slack) {
            best = index;
        }
    }
    best
}

/// Pointwise least or greatest current magnitude over `curves`, which must
/// share their first and last voltage. The result follows each winner's own
/// line and gains a row wherever the winner changes, so two runs that cross
/// inside a table give the crossing itself. On a tie the run that holds the
/// column keeps it, and at the first row the earlier run takes it.
pub fn envelope(curves: &[&Curve], pick: Pick) -> Result<Envelope> {
    let Some(first) = curves.first() else {
        bail!("an envelope needs at least one curve")
    };
    for curve in curves {
        let points = curve.voltage.len();
        if points < 2 || curve.current.len() != points {
            bail!("a curve of {points} points has no envelope");
        }
        if !curve.voltage.windows(2).all(|pair| pair[1] > pair[0])
            || curve.current.iter().any(|value| !value.is_finite())
        {
            bail!("curve voltages must rise and currents be finite");
        }
    }
    let (low, high) = (first.voltage[0], first.voltage[first.voltage.len() - 1]);
    let tolerance = 1e-9 * (high - low).abs().max(1.0);
    for curve in curves {
        let (a, b) = (curve.voltage[0], curve.voltage[curve.voltage.len() - 1]);
        if (a - low).abs() > tolerance || (b - high).abs() > tolerance {
            bail!("curves span {low} to {high} V and {a} to {b} V; an envelope needs one span");
        }
    }

    // Every curve is straight between two neighbours of the merged grid
    let mut grid: Vec<f64> = curves
        .iter()
        .flat_map(|curve| curve.voltage[1..curve.voltage.len() - 1].iter().copied())
        .filter(|&v| v > low && v < high)
        .collect();
    grid.push(low);
    grid.push(high);
    grid.sort_by(f64::total_cmp);
    grid.dedup();
    let value_at = |run: usize, voltage: f64| -> f64 {
        interpolate(curves[run], voltage.clamp(low, high)).expect("inside the shared span")
    };
    let values_at = |voltage: f64| -> Vec<f64> {
        (0..curves.len())
            .map(|run| value_at(run, voltage))
            .collect()
    };

    // Interpolation near a common zero leaves rounding noise of about 1e-16
    // of the largest current, which must not read as a crossing
    let largest = curves
        .iter()
        .flat_map(|curve| curve.current.iter())
        .fold(0.0_f64, |a, b| a.max(b.abs()));
    let slack = 1e-12 * largest;
    let gap = 1e-12 * (high - low);

    let mut voltage = vec![low];
    let mut winners = vec![preferred(pick, &values_at(low), None, slack)];
    let limit = 4 * curves.len() + 16;
    for pair in grid.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        let mut at = a;
        for attempt in 0.. {
            if attempt > limit {
                bail!("the envelope does not settle between {a} and {b} V");
            }

            // Where another run meets the winner's magnitude in (at, b)
            let winner = winners[winners.len() - 1];
            let (wa, wb) = (value_at(winner, at), value_at(winner, b));
            let mut bounds = vec![at, b];
            for run in (0..curves.len()).filter(|&run| run != winner) {
                let (ra, rb) = (value_at(run, at), value_at(run, b));
                for (start, end) in [(ra - wa, rb - wb), (ra + wa, rb + wb)] {
                    if start != 0.0 && end != 0.0 && start.signum() != end.signum() {
                        let meet = at + start / (start - end) * (b - at);
                        if meet > at + gap && meet < b - gap {
                            bounds.push(meet);
                        }
                    }
                }
            }
            bounds.sort_by(f64::total_cmp);
            bounds.dedup_by(|next, kept| *next - *kept <= gap);

            // Between two meets the order against the winner holds
            let switch = bounds.windows(2).find_map(|part| {
                let middle = 0.5 * (part[0] + part[1]);
                let next = preferred(pick, &values_at(middle), Some(winner), slack);
                (next != winner).then_some((part[0], next))
            });
            let Some((from, next)) = switch else { break };
            let (old_value, new_value) = (value_at(winner, from), value_at(next, from));
            if from > at && old_value * new_value < 0.0 && from + SIGN_STEP < b - gap {
                // A source and a sink of one size meet: the column steps in sign
                // over SIGN_STEP, so the rows before the meet keep the old run's line
                voltage.push(from);
                winners.push(winner);
                voltage.push(from + SIGN_STEP);
                winners.push(next);
                at = from + SIGN_STEP;
                continue;
            }
            if from > at {
                voltage.push(from);
                winners.push(next);
            } else {
                let last = winners.len() - 1;
                winners[last] = next;
            }
            at = from;
        }
        voltage.push(b);
        winners.push(winners[winners.len() - 1]);
    }

    // Each row takes the run of the span it opens
    let current: Vec<f64> = voltage
        .iter()
        .zip(&winners)
        .map(|(&v, &run)| value_at(run, v))
        .collect();
    let mut spans: Vec<Span> = Vec::new();
    for (index, pair) in voltage.windows(2).enumerate() {
        let run = winners[index];
        match spans.last_mut() {
            Some(span) if span.run == run => span.to = pair[1],
            _ => spans.push(Span {
                from: pair[0],
                to: pair[1],
                run,
            }),
        }
    }
    Ok(Envelope {
        curve: Curve { voltage, current },
        spans,
    })
}

/// The I-V columns of a table: typ is one run, min the least magnitude over
/// `min_runs` and max the greatest over `max_runs`. Span runs index `curves`.
pub fn iv_columns(
    curves: &[&Curve],
    typ: usize,
    min_runs: &[usize],
    max_runs: &[usize],
) -> Result<IvColumns> {
    let column = |runs: &[usize], pick: Pick| -> Result<Envelope> {
        let chosen: Vec<&Curve> = runs
            .iter()
            .map(|&run| curves.get(run).copied())
            .collect::<Option<_>>()
            .ok_or_else(|| anyhow::anyhow!("a column names a run that does not exist"))?;
        let mut envelope = envelope(&chosen, pick)?;
        for span in &mut envelope.spans {
            span.run = runs[span.run];
        }
        Ok(envelope)
    };
    let typ_curve = curves
        .get(typ)
        .ok_or_else(|| anyhow::anyhow!("the typ column names a run that does not exist"))?;
    Ok(IvColumns {
        typ: (*typ_curve).clone(),
        min: column(min_runs, Pick::Least)?,
        max: column(max_runs, Pick::Greatest)?,
    })
}

/// Index into `values` of the least or greatest, the first one on a tie.
pub fn extreme(values: &[f64], runs: &[usize], pick: Pick) -> Result<usize> {
    let mut best: Option<usize> = None;
    for &run in runs {
        let Some(&value) = values.get(run) else {
            bail!("run {run} has no value")
        };
        if !value.is_finite() {
            bail!("run {run} has the value {value}");
        }
        let wins = match best {
            None => true,
            Some(best) => match pick {
                Pick::Least => value < values[best],
                Pick::Greatest => value > values[best],
            },
        };
        if wins {
            best = Some(run);
        }
    }
    best.ok_or_else(|| anyhow::anyhow!("a column has no run to pick from"))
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
pub fn envelope_model(
    request: &Request,
    mode: &Mode,
    runs: &[PointRun],
    pool: &Pool,
) -> Result<ModelTables> {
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
        pool,
    )
}

/// One corner's own model: that corner at the typ point, with min and max
/// over its own temperatures at the min and max supplies.
pub fn corner_model(
    request: &Request,
    mode: &Mode,
    runs: &[PointRun],
    corner: &str,
    pool: &Pool,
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
        pool,
    )
}

/// The I-V tables of a model, each column reduced to its rows, and the
/// runs behind each span of the min and max columns.
type IvTables = (Vec<Reduced>, Vec<[Vec<Span>; 2]>);

fn iv_tables(
    request: &Request,
    runs: &[PointRun],
    typ: usize,
    min_runs: &[usize],
    max_runs: &[usize],
    name: &str,
) -> Result<IvTables> {
    let mut tables = Vec::new();
    let mut sources = Vec::new();
    for (index, &kind) in Kind::ALL.iter().enumerate() {
        let context = || format!("[{}] of model {name}", kind.keyword());
        let curves: Vec<&Curve> = runs.iter().map(|run| &run.curves[index]).collect();
        let columns = iv_columns(&curves, typ, min_runs, max_runs).with_context(context)?;
        tables.push(
            reduce_columns(
                [&columns.typ, &columns.min.curve, &columns.max.curve],
                kind,
                request.vddio.values(),
                &request.sweep,
            )
            .with_context(context)?,
        );
        sources.push([columns.min.spans, columns.max.spans]);
    }
    Ok((tables, sources))
}

/// The I-V tables alone of one corner's own model, from runs whose decks
/// ran the ramps alone.
pub fn corner_iv_tables(
    request: &Request,
    mode: &Mode,
    runs: &[PointRun],
    corner: &str,
) -> Result<Vec<Reduced>> {
    let typ = run_at(runs, corner, request.points()[0])?;
    let [min_runs, max_runs] = column_runs(request, runs, &[corner]);
    let name = model_name(mode, Some(corner));
    Ok(iv_tables(request, runs, typ, &min_runs, &max_runs, &name)?.0)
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
    pool: &Pool,
) -> Result<ModelTables> {
    let context = || format!("model {name}");
    let vddio = request.vddio.values();
    let settings = &request.waveform;

    let (tables, iv_sources) = iv_tables(request, runs, typ, min_runs, max_runs, &name)?;

    // C_comp: the smallest and largest over every run of the model's columns
    let values: Vec<f64> = runs.iter().map(|run| run.c_comp).collect();
    let mut every: Vec<usize> = vec![typ];
    every.extend(min_runs.iter().chain(max_runs));
    every.sort_unstable();
    every.dedup();
    let least = extreme(&values, &every, Pick::Least)?;
    let greatest = extreme(&values, &every, Pick::Greatest)?;
    let c_comp = [values[typ], values[least], values[greatest]];

    // Edges: typ is its run's own, min and max the composite switching of
    // their runs played into the fixtures with the column's own tables
    let model_fixtures = fixtures(mode.model_type)?;
    let mut jobs = Vec::new();
    let mut windows = Vec::new();
    let mut switching = [EdgeSources::default(), EdgeSources::default()];
    for (column, column_runs) in [(1, min_runs), (2, max_runs)] {
        let chosen = column_runs
            .iter()
            .map(|&run| run_edges(&runs[run], settings))
            .collect::<Result<Vec<_>>>()
            .with_context(context)?;
        let drive =
            column_drive(&tables, column, vddio[column], c_comp[column]).with_context(context)?;
        let playback = column_playback(
            &format!("{name}-{}", COLUMNS[column]),
            &drive,
            &chosen,
            column == 1,
            model_fixtures,
            settings.r_fixture,
            settings.lead,
            settings.edge,
        )
        .with_context(context)?;
        for (which, mut combined) in playback.switching.into_iter().enumerate() {
            for span in combined.up.iter_mut().chain(combined.down.iter_mut()) {
                span.run = column_runs[span.run];
            }
            if column == 1 {
                switching[which].min = combined;
            } else {
                switching[which].max = combined;
            }
        }
        jobs.push(playback.job);
        windows.push(playback.window);
    }
    // A column of one run keeps that run's own waveforms: its playback would
    // differ from them only by the reduced tables' error on the slow tail
    let single = [min_runs, max_runs].map(|chosen| match chosen {
        [run] => Some(*run),
        _ => None,
    });
    let playing: Vec<Job> = jobs
        .into_iter()
        .zip(&single)
        .filter(|(_, single)| single.is_none())
        .map(|(job, _)| job)
        .collect();
    let mut played = pool.run(&playing).with_context(context)?.into_iter();
    let mut column_runs: Vec<Vec<FixtureRun>> = Vec::new();
    for (index, single) in single.iter().enumerate() {
        let column = index + 1;
        column_runs.push(match single {
            Some(run) => runs[*run].fixtures.clone(),
            None => {
                let result = played
                    .next()
                    .expect("one playback for each column of several runs");
                playback_runs(&result, model_fixtures, vddio[column], &windows[index])
                    .with_context(context)?
            }
        });
    }

    // V-T tables
    let mut waves = Vec::new();
    for (at, &fixture) in model_fixtures.iter().enumerate() {
        let column_tables: Vec<Vec<Reduced>> = (0..3).map(|c| column_of(&tables, c)).collect();
        let typ_run = runs[typ]
            .fixtures
            .get(at)
            .filter(|run| run.fixture == fixture)
            .with_context(|| format!("{} has no {} fixture", runs[typ].label(), fixture.name()))?;
        let sources = [typ_run, &column_runs[0][at], &column_runs[1][at]];
        let mut edge_tables = Vec::new();
        let mut residual = [[0.0; 3]; 2];
        let mut half_window = [[0.0; 3]; 2];
        for which in 0..2 {
            let mut columns: Vec<Edge> = Vec::new();
            let mut swings = [0.0; 3];
            for (column, run) in sources.iter().enumerate() {
                let window = Window::of_run(settings, run);
                let (up, down) = edges(run, &window);
                columns.push(if which == 0 { up } else { down });
                swings[column] = run.swing();
                let (rise, fall) = settle_residual(run, &window);
                residual[which][column] = if which == 0 { rise } else { fall };
                half_window[which][column] = window.half;
            }
            let v_fixture = vddio.map(|v| fixture.voltage(v));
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
        // Min and max columns against every run of their columns in this fixture
        let mut brackets = [[Bracket::default(); 2]; 2];
        for (which, rising) in [(0, true), (1, false)] {
            for (slot, (column, chosen)) in [(1, min_runs), (2, max_runs)].into_iter().enumerate() {
                let (played, from, to) = edge_of(sources[column], settings, rising);
                // A played-back column that never crosses is a miss of the model
                // (`model_misses` lists it), so the build goes on and writes it
                let Ok(played_times) = crossings(&played, from, to, &BRACKET_FRACTIONS) else {
                    brackets[which][slot] = Bracket {
                        ratio: f64::INFINITY,
                        ..Bracket::default()
                    };
                    continue;
                };
                let mut run_times = Vec::new();
                for &run in chosen {
                    let fixture_run = &runs[run].fixtures[at];
                    let (edge, from, to) = edge_of(fixture_run, settings, rising);
                    let times = crossings(&edge, from, to, &BRACKET_FRACTIONS)
                        .with_context(|| runs[run].label())?;
                    run_times.push((run, times));
                }
                let share = bracket_share(mode, rising);
                let worst = bracket(&played_times, &run_times, column == 1, share);
                brackets[which][slot] = worst;
            }
        }

        let falling = edge_tables.pop().expect("two edges");
        let rising = edge_tables.pop().expect("two edges");
        waves.push(FixtureTables {
            brackets,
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

    // [Ramp]: rising into VSSIO and falling into VDDIO, each column from its
    // own edges, so min and max agree with their composite tables
    let mut ramp_rates = Vec::new();
    let mut ramp_times = [[[0.0; 2]; 3]; 2];
    for which in 0..2 {
        let rising = which == 0;
        let (typ_rate, typ_times) = runs[typ].ramp(settings, rising)?;
        // A column whose edge does not cross 20 and 80 % gets NA, and
        // `model_misses` lists it
        let [min, max] = [0, 1].map(|at| ramp_of(&column_runs[at], settings, rising).ok());
        ramp_rates.push(Rates {
            typ: typ_rate,
            min: min.map(|rate| rate.0),
            max: max.map(|rate| rate.0),
        });
        let times = |rate: Option<(Rate, [f64; 2])>| rate.map_or([f64::NAN; 2], |rate| rate.1);
        ramp_times[which] = [typ_times, times(min), times(max)];
    }
    let ramp = Ramp {
        rising: ramp_rates[0],
        falling: ramp_rates[1],
        r_load: Some(settings.r_fixture),
    };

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
        c_comp,
        sources: Sources {
            typ,
            iv: iv_sources,
            edges: switching,
            c_comp: [least, greatest],
        },
    })
}

/// How far a min (`slowest`) column crosses before any run, or a max column
/// after any, at each of `BRACKET_FRACTIONS`, and how far it lies beyond the
/// farthest run, each over the bound of `share` of the run's delay. `runs`
/// hold each run's index and crossing times; the first run named wins a tie.
pub fn bracket(column: &[f64], runs: &[(usize, Vec<f64>)], slowest: bool, share: f64) -> Bracket {
    let bound = |time: f64| (share * time).max(BRACKET_FLOOR);
    let mut worst: Option<Bracket> = None;
    let mut farthest = vec![f64::NAN; column.len()];
    for (run, times) in runs {
        for (k, (&own, &played)) in times.iter().zip(column).enumerate() {
            let far = farthest[k];
            if far.is_nan() || (slowest && own > far) || (!slowest && own < far) {
                farthest[k] = own;
            }
            let early = if slowest { own - played } else { played - own };
            let ratio = early.max(0.0) / bound(own);
            if worst.is_none_or(|kept| ratio > kept.ratio) {
                worst = Some(Bracket {
                    ratio,
                    run: *run,
                    fraction: BRACKET_FRACTIONS.get(k).copied().unwrap_or(f64::NAN),
                    beyond: 0.0,
                });
            }
        }
    }
    let mut worst = worst.unwrap_or_default();
    for (&far, &played) in farthest.iter().zip(column) {
        let beyond = if slowest { played - far } else { far - played };
        worst.beyond = worst.beyond.max(beyond.max(0.0) / bound(far));
    }
    worst
}

/// One column of every table, as typ-only tables.
pub fn column_of(tables: &[Reduced], column: usize) -> Vec<Reduced> {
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::mode;
    use crate::ibis::model::Rate;
    use crate::run::deck::Fixture;
    use crate::tables::iv::table_span;
    use crate::tables::waveform::FixtureRun;
    use crate::tables::{GATE_LAG_SHARE, SPEC_SHARE};

    fn curve(points: &[(f64, f64)]) -> Curve {
        Curve {
            voltage: points.iter().map(|p| p.0).collect(),
            current: points.iter().map(|p| p.1).collect(),
        }
    }

    #[test]
    fn unequal_curves_in_both_orders() {
        let weak = curve(&[(0.0, 0.0), (1.0, 1.0), (2.0, 2.0)]);
        let strong = curve(&[(0.0, 0.0), (1.0, 2.0), (2.0, 4.0)]);
        for (curves, weak_index) in [([&weak, &strong], 0), ([&strong, &weak], 1)] {
            let least = envelope(&curves, Pick::Least).unwrap();
            assert_eq!(least.curve.current, [0.0, 1.0, 2.0]);
            assert_eq!(least.spans.len(), 1);
            assert_eq!(least.spans[0].run, weak_index);
            let greatest = envelope(&curves, Pick::Greatest).unwrap();
            assert_eq!(greatest.curve.current, [0.0, 2.0, 4.0]);
            assert_eq!(greatest.spans[0].run, 1 - weak_index);
        }
    }

    #[test]
    fn two_runs_crossing_inside_a_table() {
        // a: 1 A at 0 V falling to 0; b: rising from 0 to 1 A; they cross at 0.5 V
        let a = curve(&[(0.0, 1.0), (1.0, 0.0)]);
        let b = curve(&[(0.0, 0.0), (0.25, 0.25), (1.0, 1.0)]);
        let least = envelope(&[&a, &b], Pick::Least).unwrap();
        assert_eq!(least.curve.voltage, [0.0, 0.25, 0.5, 1.0]);
        assert_eq!(least.curve.current, [0.0, 0.25, 0.5, 0.0]);
        let runs: Vec<(f64, f64, usize)> = least
            .spans
            .iter()
            .map(|span| (span.from, span.to, span.run))
            .collect();
        assert_eq!(runs, [(0.0, 0.5, 1), (0.5, 1.0, 0)]);

        let greatest = envelope(&[&a, &b], Pick::Greatest).unwrap();
        assert_eq!(greatest.curve.current, [1.0, 0.75, 0.5, 1.0]);
        assert_eq!(greatest.spans[0].run, 0);
        assert_eq!(greatest.spans[1].run, 1);
        assert_eq!(greatest.spans[0].to, 0.5);
    }

    #[test]
    fn magnitudes_decide_across_zero() {
        // sink and source currents of equal size meet where a = -b
        let a = curve(&[(-1.0, -2.0), (1.0, 2.0)]);
        let b = curve(&[(-1.0, -1.0), (1.0, -1.0)]);
        let least = envelope(&[&a, &b], Pick::Least).unwrap();
        let runs: Vec<usize> = least.spans.iter().map(|span| span.run).collect();
        assert_eq!(runs, [1, 0, 1]);
        assert!((least.spans[0].to - -0.5).abs() < 1e-12);
        assert!((least.spans[1].to - (0.5 + SIGN_STEP)).abs() < 1e-12);

        // a's own line through 0 A up to the meet, then the step to b's sign
        assert!(interpolate(&least.curve, 0.0).unwrap().abs() < 1e-12);
        assert!((interpolate(&least.curve, 0.5).unwrap() - 1.0).abs() < 1e-9);
        assert_eq!(interpolate(&least.curve, 0.5 + SIGN_STEP), Some(-1.0));
    }

    #[test]
    fn lines_through_a_common_zero_keep_one_run() {
        // every driver table passes near 0 A at 0 V, where rounding would otherwise
        // read as crossings
        let lines: Vec<Curve> = [1.0, 2.0, 3.0]
            .iter()
            .map(|slope| curve(&[(-3.6, -3.6 * slope), (1.8, 1.8 * slope), (7.2, 7.2 * slope)]))
            .collect();
        for order in [[0, 1, 2], [2, 1, 0]] {
            let curves: Vec<&Curve> = order.iter().map(|&k| &lines[k]).collect();
            let least = envelope(&curves, Pick::Least).unwrap();
            assert_eq!(least.spans.len(), 1, "{:?}", least.spans);
            assert_eq!(order[least.spans[0].run], 0);
            let greatest = envelope(&curves, Pick::Greatest).unwrap();
            assert_eq!(greatest.spans.len(), 1);
            assert_eq!(order[greatest.spans[0].run], 2);
        }
    }

    #[test]
    fn bracket_by_hand_in_both_orders() {
        // runs crossing at 2 and 4 ns, the min column at 3.7 and 4.5 ns: the 4 ns
        // run crosses 0.3 ns after the column against a bound of 0.3 ns, and the
        // column lies 0.5 ns beyond it, a ratio of 1.667
        let a = (7, vec![2e-9]);
        let b = (9, vec![4e-9]);
        for runs in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let early = bracket(&[3.7e-9], &runs, true, GATE_LAG_SHARE);
            assert!((early.ratio - 1.0).abs() < 1e-9, "{early:?}");
            assert_eq!(early.run, 9);
            assert_eq!(early.beyond, 0.0);
            let late = bracket(&[4.5e-9], &runs, true, GATE_LAG_SHARE);
            assert_eq!(late.ratio, 0.0);
            assert!((late.beyond - 0.5 / 0.3).abs() < 1e-9, "{late:?}");

            // the max column against the earliest run
            let fast = bracket(&[2.2e-9], &runs, false, GATE_LAG_SHARE);
            assert!((fast.ratio - 0.2 / 0.15).abs() < 1e-9);
            assert_eq!(fast.run, 7);
        }

        // just inside and past the bound, and the 2 ps floor
        let run = vec![(0, vec![20e-12])];
        assert!(bracket(&[18.01e-12], &run, true, GATE_LAG_SHARE).ratio < 1.0);
        assert!(bracket(&[17.99e-12], &run, true, GATE_LAG_SHARE).ratio > 1.0);
        assert!(bracket(&[18.01e-12], &run, true, SPEC_SHARE).ratio < 1.0);
        assert!(bracket(&[17.99e-12], &run, true, SPEC_SHARE).ratio > 1.0);

        // 5 ps at 5 % of a 100 ps delay, which 7.5 % lets pass
        let run = vec![(0, vec![100e-12])];
        assert!(bracket(&[95.01e-12], &run, true, SPEC_SHARE).ratio < 1.0);
        assert!(bracket(&[94.99e-12], &run, true, SPEC_SHARE).ratio > 1.0);
        assert!(bracket(&[94.99e-12], &run, true, GATE_LAG_SHARE).ratio < 1.0);
    }

    #[test]
    fn bracket_share_by_mode_and_edge() {
        let strong = mode("strong_fast").unwrap();
        assert_eq!(bracket_share(&strong, false), GATE_LAG_SHARE);
        assert_eq!(bracket_share(&strong, true), SPEC_SHARE);
        for (dm, falling) in [
            ([0, 1, 0], GATE_LAG_SHARE),
            ([1, 0, 0], GATE_LAG_SHARE),
            ([0, 1, 1], SPEC_SHARE),
            ([1, 0, 1], SPEC_SHARE),
            ([1, 1, 1], SPEC_SHARE),
        ] {
            let mode = Mode { dm, ..strong };
            assert_eq!(bracket_share(&mode, false), falling, "{dm:?}");
            assert_eq!(bracket_share(&mode, true), SPEC_SHARE, "{dm:?}");
        }
    }

    #[test]
    fn a_tie_goes_to_the_first_run() {
        let a = curve(&[(0.0, 0.0), (1.0, 1.0)]);
        let b = a.clone();
        for pick in [Pick::Least, Pick::Greatest] {
            let result = envelope(&[&a, &b], pick).unwrap();
            assert_eq!(result.spans.len(), 1);
            assert_eq!(result.spans[0].run, 0);
            assert_eq!(result.curve, a);
        }
        assert_eq!(extreme(&[2.0, 2.0], &[0, 1], Pick::Least).unwrap(), 0);
        assert_eq!(extreme(&[2.0, 2.0], &[1, 0], Pick::Greatest).unwrap(), 1);
    }

    #[test]
    fn envelope_rejects_garbled_input() {
        let a = curve(&[(0.0, 0.0), (1.0, 1.0)]);
        let short = curve(&[(0.0, 0.0), (0.9, 1.0)]);
        let falling = curve(&[(0.0, 0.0), (0.0, 1.0), (1.0, 1.0)]);
        let nan = curve(&[(0.0, 0.0), (1.0, f64::NAN)]);
        assert!(envelope(&[], Pick::Least).is_err());
        assert!(envelope(&[&a, &short], Pick::Least).is_err());
        assert!(envelope(&[&falling], Pick::Least).is_err());
        assert!(envelope(&[&nan], Pick::Greatest).is_err());
        assert!(iv_columns(&[&a], 0, &[1], &[0]).is_err());
        assert!(iv_columns(&[&a], 2, &[0], &[0]).is_err());
    }

    #[test]
    fn columns_name_runs_of_the_whole_list() {
        let weak = curve(&[(0.0, 0.0), (1.0, 1.0)]);
        let typ = curve(&[(0.0, 0.0), (1.0, 2.0)]);
        let strong = curve(&[(0.0, 0.0), (1.0, 3.0)]);
        let columns = iv_columns(&[&typ, &strong, &weak], 0, &[1, 2], &[2, 1]).unwrap();
        assert_eq!(columns.typ, typ);
        assert_eq!(columns.min.spans[0].run, 2);
        assert_eq!(columns.min.curve.current, [0.0, 1.0]);
        assert_eq!(columns.max.spans[0].run, 1);
        assert_eq!(columns.max.curve.current, [0.0, 3.0]);
    }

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
            let folder = tempfile::tempdir().unwrap();
            let pool = Pool::new(folder.path(), 2, "ngspice").unwrap();
            let model = envelope_model(&request, &mode, &runs, &pool).unwrap();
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
            // the synthetic levels do not follow their I-V tables, so the runs'
            // coefficients do not order by speed; each column keeps to its supply
            for sources in &model.sources.edges {
                assert!(sources.min.runs().iter().all(|&run| at(run).1 == 3.0));
                assert!(sources.max.runs().iter().all(|&run| at(run).1 == 3.6));
                assert!(!sources.min.up.is_empty() && !sources.max.down.is_empty());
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
            let own = corner_model(&request, &mode, &runs, "ss", &pool).unwrap();
            assert_eq!(at(own.sources.typ), ("ss", 3.3, 25.0));
            assert_eq!(at(own.sources.iv[0][1][0].run), ("ss", 3.6, -40.0));
            assert!(
                own.sources.edges[0]
                    .min
                    .runs()
                    .iter()
                    .all(|&run| at(run).0 == "ss" && at(run).1 == 3.0)
            );
        }
    }

    #[test]
    fn envelope_model_needs_tt() {
        let request = Request::parse(crate::config::DEFAULT_REQUEST).unwrap();
        let mode = mode("strong_fast").unwrap();
        let runs = synthetic_runs(&request, &[("ss", 0.8), ("ff", 1.25)]);
        let folder = tempfile::tempdir().unwrap();
        let pool = Pool::new(folder.path(), 1, "ngspice").unwrap();
        assert!(envelope_model(&request, &mode, &runs, &pool).is_err());
        assert!(corner_model(&request, &mode, &runs, "nokit", &pool).is_err());
    }
}
