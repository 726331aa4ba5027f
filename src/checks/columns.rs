// Min and max columns of a written envelope model against the runs they name

use crate::build::{ibis_path, pool, report_dir, runs_path};
use crate::config::{Mode, Request, mode};
use crate::ibis::model::{IvTable, Model, Waveform};
use crate::ibis::parser;
use crate::playback::composite::{column_playback, fixture_runs as playback_runs, run_edges};
use crate::playback::{COLUMN_NAMES, drive_of};
use crate::run::deck::fixtures;
use crate::run::deck::{Fixture, Window, corner_job, waveform_job};
use crate::run::kit::Kit;
use crate::tables::envelope::SIGN_STEP;
use crate::tables::iv::{Curve, interpolate};
use crate::tables::waveform::{Edge, FixtureRun, edge_at, edge_of, fixture_runs};
use crate::tables::{PointRun, model_name, ramp_of, runs_of};
use anyhow::{Context, Result, bail};
use std::fs;
use std::path::Path;

/// A value written to six digits at a voltage written to six digits.
const RELATIVE_SLACK: f64 = 1e-4;
/// Share of a column's largest value below which two currents are equal.
const FLOOR_SLACK: f64 = 1e-6;
/// Span ends are written to the microvolt.
const SPAN_SLACK: f64 = 2e-6;

/// One row of `sources.csv`.
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub model: String,
    pub table: String,
    pub column: String,
    pub span: Option<(f64, f64)>,
    pub corner: String,
    pub vddio: f64,
    pub temp: f64,
}

pub fn read_sources(text: &str) -> Result<Vec<Source>> {
    let mut lines = text.lines().enumerate();
    if lines.next().map(|(_, line)| line)
        != Some("model,table,column,from,to,corner,vddio,temperature")
    {
        bail!("sources CSV has no header");
    }
    let mut sources = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let [model, table, column, from, to, corner, vddio, temp] = fields[..] else {
            bail!("line {}: expected 8 fields", index + 1)
        };
        let number = |field: &str| -> Result<f64> {
            field
                .parse()
                .map_err(|_| anyhow::anyhow!("line {}: cannot read \"{field}\"", index + 1))
        };
        let span = match (from, to) {
            ("NA", "NA") => None,
            _ => Some((number(from)?, number(to)?)),
        };
        sources.push(Source {
            model: model.to_string(),
            table: table.to_string(),
            column: column.to_string(),
            span,
            corner: corner.to_string(),
            vddio: number(vddio)?,
            temp: number(temp)?,
        });
    }
    Ok(sources)
}

/// Checks one written I-V column: at every row it must equal a run that its
/// span names, and no candidate run may lie beyond it (below for the min
/// column, above for the max). `spans` hold run indices into `curves`.
pub fn check_iv_column(
    label: &str,
    rows: &[(f64, f64)],
    spans: &[(f64, f64, usize)],
    curves: &[&Curve],
    candidates: &[usize],
    least: bool,
) -> Result<()> {
    let largest = rows.iter().map(|row| row.1.abs()).fold(0.0, f64::max);
    let slack = |value: f64| RELATIVE_SLACK * value.abs() + FLOOR_SLACK * largest;
    let at = |run: usize, voltage: f64| -> Result<f64> {
        let curve = curves
            .get(run)
            .with_context(|| format!("{label}: run {run} does not exist"))?;
        interpolate(curve, voltage)
            .with_context(|| format!("{label}: run {run} does not reach {voltage} V"))
    };
    for &(voltage, written) in rows {
        let named: Vec<usize> = spans
            .iter()
            .filter(|span| span.0 - SPAN_SLACK <= voltage && voltage <= span.1 + SPAN_SLACK)
            .map(|span| span.2)
            .collect();
        if named.is_empty() {
            bail!("{label}: no run is named at {voltage} V");
        }
        let mut matched = false;
        for &run in &named {
            let (low, high) = spread(|v| at(run, v), voltage, 5e-10)?;
            if written >= low - slack(written) && written <= high + slack(written) {
                matched = true;
            }
        }
        if !matched {
            // Inside the 20 uV step where the column changes sign between two
            // runs, it lies between their values and no single run gives it
            let mut ordered = spans.to_vec();
            ordered.sort_by(|a, b| a.0.total_cmp(&b.0));
            let mut stepping = false;
            for pair in ordered.windows(2) {
                let boundary = pair[0].1;
                if voltage < boundary - SIGN_STEP - SPAN_SLACK || voltage > boundary + SPAN_SLACK {
                    continue;
                }
                let (old, new) = (at(pair[0].2, voltage)?, at(pair[1].2, voltage)?);
                if old * new < 0.0
                    && written >= old.min(new) - slack(written)
                    && written <= old.max(new) + slack(written)
                {
                    stepping = true;
                }
            }
            if stepping {
                continue;
            }
            bail!(
                "{label}: {written} A at {voltage} V is not the value of the run named there ({} A)",
                at(named[0], voltage)?
            );
        }
        for &run in candidates {
            let value = at(run, voltage)?;
            let beyond = if least {
                value.abs() < written.abs() - slack(written)
            } else {
                value.abs() > written.abs() + slack(written)
            };
            if beyond {
                bail!(
                    "{label}: {written} A at {voltage} V, but run {run} gives {value} A, {} in magnitude",
                    if least { "less" } else { "more" }
                );
            }
        }
    }
    Ok(())
}

/// Checks a written V-T column against the edge of the run it names.
pub fn check_edge_column(label: &str, rows: &[(f64, f64)], edge: &Edge) -> Result<()> {
    for &(time, written) in rows {
        let (low, high) = spread(|t| Ok(edge_at(edge, t)), time, 0.0)?;
        let slack = RELATIVE_SLACK * written.abs() + 1e-6;
        if written < low - slack || written > high + slack {
            bail!(
                "{label}: {written} V at {time} s, but the run named gives {} V",
                edge_at(edge, time)
            );
        }
    }
    Ok(())
}

/// Least and greatest of `f` over the span that rounds to `x` when written
/// to six significant digits, widened by `floor` (voltages are also rounded
/// to the nanovolt). A neighbour past the curve's end is left out.
fn spread(f: impl Fn(f64) -> Result<f64>, x: f64, floor: f64) -> Result<(f64, f64)> {
    let half = 5e-6 * x.abs() + floor;
    let own = f(x)?;
    let (mut low, mut high) = (own, own);
    for value in [f(x - half), f(x + half)].into_iter().flatten() {
        low = low.min(value);
        high = high.max(value);
    }
    Ok((low, high))
}

/// The named run must hold the extreme of `values` over the candidates.
pub fn check_pick(
    label: &str,
    named: usize,
    values: &[f64],
    candidates: &[usize],
    greatest: bool,
) -> Result<()> {
    let Some(&own) = values.get(named) else {
        bail!("{label}: run {named} does not exist")
    };
    for &run in candidates {
        let value = *values
            .get(run)
            .with_context(|| format!("{label}: run {run} does not exist"))?;
        let beyond = if greatest { value > own } else { value < own };
        if beyond || !value.is_finite() {
            bail!(
                "{label}: the run named gives {own}, but run {run} gives {value}, {}",
                if greatest { "more" } else { "less" }
            );
        }
    }
    Ok(())
}

/// Reads the runs list and the cached decks again, with no ngspice run.
fn cached_runs(request: &Request, kit: &Kit, build: &Path, mode: &Mode) -> Result<Vec<PointRun>> {
    let path = runs_path(build);
    let text =
        fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let points = request.points();
    let mut corners: Vec<(String, usize)> = Vec::new();
    let mut listed = Vec::new();
    for line in text.lines().skip(1) {
        let fields: Vec<&str> = line.split(',').collect();
        let [run_mode, corner, vddio, temp, doublings] = fields[..] else {
            bail!("{}: cannot read {line:?}", path.display())
        };
        if run_mode != mode.name {
            continue;
        }
        let read = |field: &str| -> Result<f64> {
            field
                .parse()
                .with_context(|| format!("{}: cannot read {line:?}", path.display()))
        };
        let doublings: usize = doublings
            .parse()
            .with_context(|| format!("{}: cannot read {line:?}", path.display()))?;
        listed.push((corner.to_string(), read(vddio)?, read(temp)?));
        if !corners.iter().any(|(name, _)| name == corner) {
            corners.push((corner.to_string(), doublings));
        }
    }
    for (corner, _) in &corners {
        for point in &points {
            if !listed.contains(&(corner.clone(), point.vddio, point.temp)) {
                bail!(
                    "{} has no run of {corner} at {} V, {} C; the build is not of this request",
                    path.display(),
                    point.vddio,
                    point.temp
                );
            }
        }
    }
    let missing: Vec<&String> = kit
        .corners
        .iter()
        .filter(|corner| !corners.iter().any(|(name, _)| name == *corner))
        .collect();
    if !missing.is_empty() {
        bail!("the build has no runs of corner(s) {missing:?}, so it has no envelope");
    }

    let netlist = build.join("netlist").join(crate::run::kit::PREPARED_NAME);
    let pool = pool(request, build, 1)?;
    let names: Vec<String> = corners.iter().map(|(name, _)| name.clone()).collect();
    let window = Window::new(&request.waveform, 0);
    let jobs = names
        .iter()
        .map(|corner| corner_job(kit, request, corner, mode, &points, &window, &netlist))
        .collect::<Result<Vec<_>>>()?;
    let results = pool.cached(&jobs)?;
    let mut waves = Vec::new();
    for ((corner, doublings), first) in corners.iter().zip(&results) {
        let window = Window::new(&request.waveform, *doublings);
        let result = if *doublings == 0 {
            first.clone()
        } else {
            let job = waveform_job(kit, request, corner, mode, &points, &window, &netlist)?;
            pool.cached(&[job])?.remove(0)
        };
        let runs = points
            .iter()
            .enumerate()
            .map(|(at, point)| fixture_runs(&result, mode, at, point.vddio, &window))
            .collect::<Result<Vec<_>>>()?;
        waves.push((*doublings, runs));
    }
    runs_of(request, &names, mode, &results, waves)
}

fn table_of<'a>(model: &'a Model, keyword: &str) -> Result<&'a IvTable> {
    match keyword {
        "[Pulldown]" => model.pulldown.as_ref(),
        "[Pullup]" => model.pullup.as_ref(),
        "[GND Clamp]" => model.gnd_clamp.as_ref(),
        "[POWER Clamp]" => model.power_clamp.as_ref(),
        _ => None,
    }
    .with_context(|| format!("{keyword} is not written"))
}

/// `pad-tables check`, envelope part: every min and max column of the
/// envelope model equals the run that the report names for it, that run is
/// at its column's supply, and no other run at that supply lies beyond it.
pub fn envelope_check(request: &Request, kit: &Kit, build: &Path) -> Result<usize> {
    let sources_path = report_dir(build).join("sources.csv");
    let text = fs::read_to_string(&sources_path)
        .with_context(|| format!("cannot read {}", sources_path.display()))?;
    let sources = read_sources(&text).with_context(|| format!("in {}", sources_path.display()))?;
    let mut checked = 0;
    for name in &request.modes {
        let mode = mode(name)?;
        let runs = cached_runs(request, kit, build, &mode)?;
        let model_file = model_name(&mode, None);
        let path = ibis_path(build, &model_file);
        let text =
            fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let file =
            parser::parse(&text).map_err(|error| anyhow::anyhow!("{}: {error}", path.display()))?;
        let model = file
            .models
            .iter()
            .find(|model| model.name == mode.model)
            .with_context(|| format!("{} has no [Model] {}", path.display(), mode.model))?;
        let ours: Vec<&Source> = sources.iter().filter(|s| s.model == model_file).collect();
        let find_run = |source: &Source| -> Result<usize> {
            runs.iter()
                .position(|run| {
                    run.corner == source.corner
                        && run.point.vddio == source.vddio
                        && run.point.temp == source.temp
                })
                .with_context(|| {
                    format!(
                        "envelope: {} {} names {} at {} V, {} C, which was not run",
                        source.table, source.column, source.corner, source.vddio, source.temp
                    )
                })
        };
        let supplies = [request.vddio.min, request.vddio.max];
        let candidates: Vec<Vec<usize>> = supplies
            .iter()
            .map(|&vddio| {
                runs.iter()
                    .enumerate()
                    .filter(|(_, run)| {
                        run.point.vddio == vddio
                            && request.temperature.values().contains(&run.point.temp)
                    })
                    .map(|(index, _)| index)
                    .collect()
            })
            .collect();
        let named = |table: &str, column: &str| -> Result<Vec<(Option<(f64, f64)>, usize)>> {
            let picked: Vec<&&Source> = ours
                .iter()
                .filter(|s| s.table == table && s.column == column)
                .collect();
            if picked.is_empty() {
                bail!("envelope: the report names no run for {table} {column}");
            }
            let supply = if column == "min" {
                supplies[0]
            } else {
                supplies[1]
            };
            picked
                .iter()
                .map(|source| {
                    if source.vddio != supply {
                        bail!(
                            "envelope: {table} {column} names {} at {} V, not a run at its supply of {supply} V",
                            source.corner,
                            source.vddio
                        );
                    }
                    Ok((source.span, find_run(source)?))
                })
                .collect()
        };

        // I-V columns
        for (index, keyword) in ["[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]"]
            .iter()
            .enumerate()
        {
            let table = table_of(model, keyword)?;
            let curves: Vec<&Curve> = runs.iter().map(|run| &run.curves[index]).collect();
            for (column, least) in [("min", true), ("max", false)] {
                let rows = table
                    .rows
                    .iter()
                    .map(|row| {
                        let value = if least {
                            row.current.min
                        } else {
                            row.current.max
                        };
                        value.map(|value| (row.voltage, value))
                    })
                    .collect::<Option<Vec<_>>>()
                    .with_context(|| format!("envelope: {keyword} has no {column} column"))?;
                let spans = named(keyword, column)?
                    .into_iter()
                    .map(|(span, run)| {
                        let (from, to) = span.with_context(|| {
                            format!("envelope: {keyword} {column} names a run without a span")
                        })?;
                        Ok((from, to, run))
                    })
                    .collect::<Result<Vec<_>>>()?;
                let candidates = &candidates[if least { 0 } else { 1 }];
                check_iv_column(
                    &format!("envelope: {keyword} {column}"),
                    &rows,
                    &spans,
                    &curves,
                    candidates,
                    least,
                )?;
                checked += 1;
            }
        }

        // V-T columns: the composite switching of the runs at each column's
        // supply, then its playback into the fixtures
        let settings = &request.waveform;
        let model_fixtures = fixtures(&model.model_type)?;
        let playback_pool = pool(request, build, 1)?;
        for (column, slowest) in [(1, true), (2, false)] {
            let name = COLUMN_NAMES[column];
            let chosen_runs = &candidates[column - 1];
            let chosen = chosen_runs
                .iter()
                .map(|&run| run_edges(&runs[run], settings))
                .collect::<Result<Vec<_>>>()?;
            let drive = drive_of(model, column)?;
            let playback = column_playback(
                &format!("check-{}-{name}", model.name),
                &drive,
                &chosen,
                slowest,
                model_fixtures,
                settings.r_fixture,
                settings.lead,
                settings.edge,
            )?;
            for (keyword, switching) in ["[Rising Waveform]", "[Falling Waveform]"]
                .iter()
                .zip(&playback.switching)
            {
                for (driver, spans) in [("Ku", &switching.up), ("Kd", &switching.down)] {
                    let table = format!("{keyword} {driver}");
                    let expected: Vec<(f64, f64, usize)> = spans
                        .iter()
                        .map(|span| (span.from, span.to, chosen_runs[span.run]))
                        .collect();
                    let named = ours
                        .iter()
                        .filter(|source| source.table == table && source.column == name)
                        .map(|source| {
                            let (from, to) = source.span.with_context(|| {
                                format!("envelope: {table} {name} names a run without a span")
                            })?;
                            Ok((from, to, find_run(source)?))
                        })
                        .collect::<Result<Vec<_>>>()?;
                    if named != expected {
                        bail!(
                            "envelope: {table} {name} names {} spans, but the runs' own coefficients give {}, or other runs",
                            named.len(),
                            expected.len()
                        );
                    }
                }
            }
            let window = playback.window;
            let job = playback.job;
            let fixture_runs = match chosen_runs[..] {
                [run] => runs[run].fixtures.clone(),
                _ => {
                    let played = playback_pool.run(&[job])?.remove(0);
                    playback_runs(&played, model_fixtures, drive.vddio, &window)?
                }
            };
            for (keyword, rising, tables) in [
                ("[Rising Waveform]", true, &model.rising),
                ("[Falling Waveform]", false, &model.falling),
            ] {
                for wave in tables.iter() {
                    let fixture = if wave.v_fixture == 0.0 {
                        Fixture::Vssio
                    } else {
                        Fixture::Vddio
                    };
                    let fixture_run = fixture_runs
                        .iter()
                        .find(|run| run.fixture == fixture)
                        .with_context(|| {
                            format!(
                                "envelope: {keyword} into {} V has no fixture",
                                wave.v_fixture
                            )
                        })?;
                    check_wave(request, keyword, name, wave, fixture_run, rising)?;
                }
            }

            // [Ramp] of the same column's own edges
            let ramp = model.ramp.as_ref().context("[Ramp] is not written")?;
            for (keyword, rising, rates) in [
                ("[Ramp] dV/dt_r", true, &ramp.rising),
                ("[Ramp] dV/dt_f", false, &ramp.falling),
            ] {
                let written = if column == 1 { rates.min } else { rates.max }
                    .with_context(|| format!("envelope: {keyword} has no {name}"))?;
                let (own, _) = ramp_of(&fixture_runs, settings, rising)?;
                let (slope, expected) = (written.dv / written.dt, own.dv / own.dt);
                if (slope - expected).abs() > RELATIVE_SLACK * expected.abs() {
                    bail!(
                        "envelope: {keyword} {name} is {slope} V/s, its column's own edge gives {expected} V/s"
                    );
                }
            }
            checked += 1;
        }

        // C_comp over every run of the columns
        let c_comp = model.c_comp.context("C_comp is not written")?;
        let values: Vec<f64> = runs.iter().map(|run| run.c_comp).collect();
        let mut every: Vec<usize> = candidates.concat();
        every.extend(
            runs.iter()
                .position(|run| run.corner == "tt" && run.point == request.points()[0]),
        );
        for (column, greatest, written) in [("min", false, c_comp.min), ("max", true, c_comp.max)] {
            let written = written.with_context(|| format!("envelope: C_comp has no {column}"))?;
            let source = ours
                .iter()
                .find(|s| s.table == "C_comp" && s.column == column)
                .with_context(|| {
                    format!("envelope: the report names no run for C_comp {column}")
                })?;
            let run = find_run(source)?;
            if (values[run] - written).abs() > RELATIVE_SLACK * written.abs() {
                bail!(
                    "envelope: C_comp {column} is {written} F, the run named gives {} F",
                    values[run]
                );
            }
            check_pick(
                &format!("envelope: C_comp {column}"),
                run,
                &values,
                &every,
                greatest,
            )?;
            checked += 1;
        }
    }
    Ok(checked)
}

fn check_wave(
    request: &Request,
    keyword: &str,
    column: &str,
    wave: &Waveform,
    fixture_run: &FixtureRun,
    rising: bool,
) -> Result<()> {
    let fixture = fixture_run.fixture;
    let written_fixture = if column == "min" {
        wave.v_fixture_min
    } else {
        wave.v_fixture_max
    };
    if written_fixture != Some(fixture_run.v_fixture) {
        bail!(
            "envelope: {keyword} into {} V has V_fixture_{column} {written_fixture:?}, its playback {}",
            wave.v_fixture,
            fixture_run.v_fixture
        );
    }
    let (edge, _, _) = edge_of(fixture_run, &request.waveform, rising);
    let rows = wave
        .rows
        .iter()
        .map(|row| {
            let value = if column == "min" {
                row.voltage.min
            } else {
                row.voltage.max
            };
            value.map(|value| (row.time, value))
        })
        .collect::<Option<Vec<_>>>()
        .with_context(|| format!("envelope: {keyword} has no {column} column"))?;
    check_edge_column(
        &format!(
            "envelope: {keyword} {column} into {} against its playback",
            fixture.name()
        ),
        &rows,
        &edge,
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn curve(points: &[(f64, f64)]) -> Curve {
        Curve {
            voltage: points.iter().map(|p| p.0).collect(),
            current: points.iter().map(|p| p.1).collect(),
        }
    }

    #[test]
    fn iv_column_against_the_named_run() {
        let weak = curve(&[(0.0, 0.0), (1.0, 1.0)]);
        let strong = curve(&[(0.0, 0.0), (1.0, 2.0)]);
        let curves = [&weak, &strong];
        let spans = [(0.0, 1.0, 0)];
        let rows = [(0.0, 0.0), (0.5, 0.5), (1.0, 1.0)];
        check_iv_column("min", &rows, &spans, &curves, &[0, 1], true).unwrap();
        check_iv_column("min", &rows, &spans, &curves, &[1, 0], true).unwrap();

        // a value just past the slack, and the greater run written as the least
        let off = [(0.0, 0.0), (0.5, 0.5 * (1.0 + 1.1e-4)), (1.0, 1.0)];
        assert!(check_iv_column("min", &off, &spans, &curves, &[0, 1], true).is_err());
        let swapped = [(0.0, 0.0), (0.5, 1.0), (1.0, 2.0)];
        assert!(
            check_iv_column("min", &swapped, &[(0.0, 1.0, 1)], &curves, &[0, 1], true).is_err()
        );
        check_iv_column("max", &swapped, &[(0.0, 1.0, 1)], &curves, &[1, 0], false).unwrap();
        assert!(check_iv_column("max", &rows, &spans, &curves, &[0, 1], false).is_err());

        // inside a sign step between two runs the column may lie between them
        let source = curve(&[(0.0, 1.0), (1.0, 1.0)]);
        let sink = curve(&[(0.0, -1.0), (1.0, -1.0)]);
        let both = [&source, &sink];
        let spans_step = [(0.0, 0.5, 0), (0.5, 1.0, 1)];
        let inside = [(0.5 - SIGN_STEP / 2.0, 0.0)];
        check_iv_column("step", &inside, &spans_step, &both, &[0, 1], true).unwrap();
        let outside = [(0.5 - 2.0 * SIGN_STEP, 0.0)];
        assert!(check_iv_column("step", &outside, &spans_step, &both, &[0, 1], true).is_err());
        let same_sign = curve(&[(0.0, 0.5), (1.0, 0.5)]);
        let no_step = [&source, &same_sign];
        assert!(check_iv_column("step", &inside, &spans_step, &no_step, &[0, 1], true).is_err());

        // a row that no span covers, and a span naming a run that does not exist
        assert!(check_iv_column("min", &rows, &[(0.0, 0.6, 0)], &curves, &[0], true).is_err());
        assert!(check_iv_column("min", &rows, &[(0.0, 1.0, 5)], &curves, &[0], true).is_err());
    }

    #[test]
    fn picks_in_both_orders() {
        let values = [1.0, 3.0, 2.0];
        check_pick("latest", 1, &values, &[0, 1, 2], true).unwrap();
        check_pick("latest", 1, &values, &[2, 1, 0], true).unwrap();
        assert!(check_pick("latest", 2, &values, &[0, 1, 2], true).is_err());
        check_pick("earliest", 0, &values, &[2, 1, 0], false).unwrap();
        assert!(check_pick("earliest", 1, &values, &[0, 1], false).is_err());
        assert!(check_pick("earliest", 4, &values, &[0], false).is_err());
        assert!(check_pick("earliest", 0, &[1.0, f64::NAN], &[0, 1], false).is_err());
    }

    #[test]
    fn edge_column_holds_past_the_run() {
        let edge = Edge {
            time: vec![0.0, 1e-9, 2e-9],
            voltage: vec![0.0, 1.0, 2.0],
        };
        check_edge_column("e", &[(0.0, 0.0), (1.5e-9, 1.5), (4e-9, 2.0)], &edge).unwrap();
        assert!(check_edge_column("e", &[(1.5e-9, 1.501)], &edge).is_err());
    }

    #[test]
    fn sources_read_and_reject() {
        let header = "model,table,column,from,to,corner,vddio,temperature\n";
        let text =
            format!("{header}m,[Pulldown],min,-3.6,7.2,ss,3,125\nm,C_comp,max,NA,NA,ff,3.6,-40\n");
        let sources = read_sources(&text).unwrap();
        assert_eq!(sources[0].span, Some((-3.6, 7.2)));
        assert_eq!(sources[1].span, None);
        assert_eq!(sources[1].temp, -40.0);
        assert!(read_sources("m,[Pulldown],min,1,2,ss,3,125\n").is_err());
        assert!(read_sources(&format!("{header}m,[Pulldown],min,1,2,ss,3\n")).is_err());
        assert!(read_sources(&format!("{header}m,[Pulldown],min,1,x,ss,3,125\n")).is_err());
    }
}
