// V-T tables, [Ramp] and C_comp from the pad transients

use super::iv::{Kind, Reduced, column_rows, round_digits, select_columns, select_rows};
use crate::config::{Mode, WaveformSettings};
use crate::ibis::model::{Rate, WaveRow, Waveform};
use crate::run::deck::{Fixture, Window, fixtures};
use crate::run::pool::{Columns, RunResult};
use anyhow::{Context, Result, bail};

const TIME: &str = "time";
const PAD: &str = "v(pad)";
const CURRENT: &str = "i(vsense)";

// The window is set by the deck, and read back here from a finished run
impl Window {
    /// The window a finished run used, from the end of its transient.
    pub fn of_run(settings: &WaveformSettings, run: &FixtureRun) -> Self {
        let stop = run.time[run.time.len() - 1];
        Window {
            lead: settings.lead,
            edge: settings.edge,
            half: (stop - settings.lead - settings.edge / 2.0) / 2.0,
        }
    }
}

// Transients

/// One fixture's run: the settled levels and the transient.
#[derive(Debug, Clone, PartialEq)]
pub struct FixtureRun {
    pub fixture: Fixture,
    pub v_fixture: f64,
    /// DC level with OUT high, from its own operating point.
    pub high: f64,
    /// DC level with OUT low: the transient's first point, before any edge.
    pub low: f64,
    pub time: Vec<f64>,
    pub pad: Vec<f64>,
}

impl FixtureRun {
    pub fn swing(&self) -> f64 {
        self.high - self.low
    }
}

fn column<'a>(columns: &'a Columns, name: &str) -> Result<&'a Vec<f64>> {
    columns
        .get(name)
        .with_context(|| format!("no {name} vector"))
}

/// Reads one fixture's outputs and checks the time axis against the window.
pub fn fixture_run(
    high: &Columns,
    wave: &Columns,
    fixture: Fixture,
    vddio: f64,
    window: &Window,
) -> Result<FixtureRun> {
    let [high_level] = column(high, PAD)?[..] else {
        bail!("the operating point with OUT high has more than one row");
    };
    let time = column(wave, TIME)?;
    let pad = column(wave, PAD)?;
    if time.len() != pad.len() || time.len() < 3 {
        bail!("transient has {} time points", time.len());
    }
    if time[0] != 0.0 || !time.windows(2).all(|pair| pair[1] > pair[0]) {
        bail!("transient time does not rise from 0");
    }
    let last = time[time.len() - 1];
    if (last - window.stop()).abs() > 1e-6 * window.stop() {
        bail!("transient ends at {last} s, expected {} s", window.stop());
    }
    let run = FixtureRun {
        fixture,
        v_fixture: fixture.voltage(vddio),
        high: high_level,
        low: pad[0],
        time: time.clone(),
        pad: pad.clone(),
    };
    if !(run.swing().abs() > 1e-3 * vddio) {
        bail!(
            "no swing into the {} fixture: {} V low, {} V high",
            fixture.name(),
            run.low,
            run.high
        );
    }
    Ok(run)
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

/// One edge on its own time axis, zero at the input's 50 % point.
#[derive(Debug, Clone, PartialEq)]
pub struct Edge {
    pub time: Vec<f64>,
    pub voltage: Vec<f64>,
}

fn value_at(time: &[f64], voltage: &[f64], at: f64) -> f64 {
    let upper = time.partition_point(|&t| t < at).clamp(1, time.len() - 1);
    let (t0, t1) = (time[upper - 1], time[upper]);
    voltage[upper - 1] + (voltage[upper] - voltage[upper - 1]) * (at - t0) / (t1 - t0)
}

/// The rising and falling edges of a run, each with a row at its start and
/// end interpolated between the solver's points.
pub fn edges(run: &FixtureRun, window: &Window) -> (Edge, Edge) {
    let cut = |from: f64, to: f64| {
        let mut edge = Edge {
            time: vec![0.0],
            voltage: vec![value_at(&run.time, &run.pad, from)],
        };
        for (&t, &v) in run.time.iter().zip(&run.pad) {
            if t > from && t < to {
                edge.time.push(t - from);
                edge.voltage.push(v);
            }
        }
        edge.time.push(to - from);
        edge.voltage.push(value_at(&run.time, &run.pad, to));
        edge
    };
    (
        cut(window.rise_zero(), window.fall_zero()),
        cut(window.fall_zero(), window.stop()),
    )
}

/// One edge of a run on its own time axis, with the levels it runs between.
pub fn edge_of(run: &FixtureRun, settings: &WaveformSettings, rising: bool) -> (Edge, f64, f64) {
    let (up, down) = edges(run, &Window::of_run(settings, run));
    if rising {
        (up, run.low, run.high)
    } else {
        (down, run.high, run.low)
    }
}

/// How far each edge ends from its settled level, as a share of the swing.
pub fn settle_residual(run: &FixtureRun, window: &Window) -> (f64, f64) {
    let (rising, falling) = edges(run, window);
    let end = |edge: &Edge| edge.voltage[edge.voltage.len() - 1];
    let swing = run.swing().abs();
    (
        (end(&rising) - run.high).abs() / swing,
        (end(&falling) - run.low).abs() / swing,
    )
}

/// The edge that ends farthest from its settled level over every fixture's
/// run, and its fixture. A residual that is not a number counts as the worst.
pub fn worst_residual(runs: &[FixtureRun], window: &Window) -> (f64, Fixture) {
    runs.iter()
        .map(|run| {
            let (rising, falling) = settle_residual(run, window);
            let worst = if rising.is_nan() || falling.is_nan() {
                f64::INFINITY
            } else {
                rising.max(falling)
            };
            (worst, run.fixture)
        })
        .fold((0.0, Fixture::Vssio), |worst, item| {
            if item.0 > worst.0 { item } else { worst }
        })
}

/// First time the edge crosses `level`, interpolated between points.
pub fn crossing(edge: &Edge, level: f64) -> Option<f64> {
    let (time, voltage) = (&edge.time, &edge.voltage);
    (1..time.len()).find_map(|k| {
        let (v0, v1) = (voltage[k - 1] - level, voltage[k] - level);
        if v0 == 0.0 {
            Some(time[k - 1])
        } else if v0 * v1 < 0.0 || v1 == 0.0 {
            Some(time[k - 1] + (time[k] - time[k - 1]) * v0 / (v0 - v1))
        } else {
            None
        }
    })
}

/// Times at which an edge passes `fractions` of its way from one settled
/// level to the other.
pub fn crossings(edge: &Edge, from: f64, to: f64, fractions: &[f64]) -> Result<Vec<f64>> {
    fractions
        .iter()
        .map(|fraction| {
            let level = from + fraction * (to - from);
            crossing(edge, level).with_context(|| {
                format!("edge never crosses {:.0} % ({level} V)", fraction * 100.0)
            })
        })
        .collect()
}

/// [Ramp] rate of an edge: 20 to 80 % of the swing over the time between.
pub fn ramp_rate(edge: &Edge, from: f64, to: f64) -> Result<Rate> {
    let times = crossings(edge, from, to, &[0.2, 0.8])?;
    let dt = times[1] - times[0];
    if !(dt > 0.0) {
        bail!("the 80 % point does not follow the 20 % point");
    }
    Ok(Rate {
        dv: round_digits(0.6 * (to - from).abs()),
        dt: round_digits(dt),
    })
}

/// A V-T table in IBIS form: rows chosen from the edge, as the I-V tables are.
/// Rows are time and typ voltage; min and max sit on the same rows, or are
/// empty where the table has typ alone.
#[derive(Debug, Clone, PartialEq)]
pub struct WaveTable {
    pub rows: Vec<(f64, f64)>,
    pub min: Vec<f64>,
    pub max: Vec<f64>,
    pub swing: f64,
    pub worst_ratio: f64,
}

impl WaveTable {
    pub fn misses(&self) -> bool {
        self.worst_ratio > 1.0
    }

    /// Rows of one column: 0 typ, 1 min, 2 max.
    pub fn column(&self, column: usize) -> Vec<(f64, f64)> {
        column_rows(&self.rows, &self.min, &self.max, column)
    }

    /// The IBIS table; `v_fixture` holds typ, min and max.
    pub fn waveform(&self, r_fixture: f64, v_fixture: [f64; 3]) -> Waveform {
        let columns = !self.min.is_empty();
        let rows = self
            .rows
            .iter()
            .enumerate()
            .map(|(index, &(time, voltage))| WaveRow {
                time,
                voltage: crate::ibis::model::Tmm {
                    typ: voltage,
                    min: columns.then(|| self.min[index]),
                    max: columns.then(|| self.max[index]),
                },
            })
            .collect();
        let mut waveform = Waveform::new(r_fixture, v_fixture[0], rows);
        if columns {
            waveform.v_fixture_min = Some(v_fixture[1]);
            waveform.v_fixture_max = Some(v_fixture[2]);
        }
        waveform
    }
}

/// Rows of one edge. A point's share is taken of its voltage across the
/// fixture, so an edge into VDDIO is held as tightly as one into VSSIO.
pub fn reduce_edge(
    edge: &Edge,
    swing: f64,
    v_fixture: f64,
    settings: &WaveformSettings,
) -> WaveTable {
    let swing = swing.abs();
    let tolerance = |v: f64| {
        (settings.tolerance_point * (v - v_fixture).abs())
            .max(settings.tolerance_full_scale * swing)
    };
    let (rows, worst_ratio) = select_rows(
        &edge.time,
        &edge.voltage,
        tolerance,
        settings.start_rows,
        settings.max_rows,
    );
    let rows = rows
        .iter()
        .map(|&k| (round_digits(edge.time[k]), round_digits(edge.voltage[k])))
        .collect();
    WaveTable {
        rows,
        min: Vec::new(),
        max: Vec::new(),
        swing,
        worst_ratio,
    }
}

/// Voltage of an edge at `at`; past its last row the edge holds its value,
/// which is how an IBIS reader extends a V-T table.
pub fn edge_at(edge: &Edge, at: f64) -> f64 {
    let last = edge.time.len() - 1;
    if at >= edge.time[last] {
        return edge.voltage[last];
    }
    value_at(&edge.time, &edge.voltage, at.max(0.0))
}

/// Rows of one edge's typ, min and max columns, each from its own run. The
/// columns are merged onto one time grid, and a run whose window was shorter
/// holds its settled end to the end of the longest.
pub fn reduce_edges(
    columns: [&Edge; 3],
    swings: [f64; 3],
    v_fixture: [f64; 3],
    settings: &WaveformSettings,
) -> WaveTable {
    let mut grid: Vec<f64> = columns
        .iter()
        .flat_map(|edge| edge.time.iter().copied())
        .collect();
    grid.sort_by(f64::total_cmp);
    grid.dedup();
    let values: Vec<Vec<f64>> = columns
        .iter()
        .map(|edge| grid.iter().map(|&t| edge_at(edge, t)).collect())
        .collect();
    let tolerance = |column: usize| {
        let (swing, fixture) = (swings[column].abs(), v_fixture[column]);
        move |v: f64| {
            (settings.tolerance_point * (v - fixture).abs())
                .max(settings.tolerance_full_scale * swing)
        }
    };
    let tolerances = [tolerance(0), tolerance(1), tolerance(2)];
    let (rows, worst_ratio) = select_columns(
        &grid,
        &values,
        &tolerances,
        settings.start_rows,
        settings.max_rows,
    );
    WaveTable {
        rows: rows
            .iter()
            .map(|&k| (round_digits(grid[k]), round_digits(values[0][k])))
            .collect(),
        min: rows.iter().map(|&k| round_digits(values[1][k])).collect(),
        max: rows.iter().map(|&k| round_digits(values[2][k])).collect(),
        swing: swings[0].abs(),
        worst_ratio,
    }
}

/// The table with a row added at each of `times`, where it has none, taking
/// each column's value from its own edge. Row selection holds voltages, and
/// on a slow tail a row's tolerance can move a crossing by more than the
/// crossing bound, so the crossings that a check times are written as rows.
pub fn with_rows_at(table: &WaveTable, columns: &[&Edge], times: &[f64]) -> WaveTable {
    let mut rows = table.rows.clone();
    let (mut min, mut max) = (table.min.clone(), table.max.clone());
    let three = !min.is_empty() && columns.len() == 3;
    for &time in times {
        let at = round_digits(time);
        let upper = rows.partition_point(|row| row.0 < at);
        if rows.get(upper).is_some_and(|row| row.0 == at) || !(at > 0.0) {
            continue;
        }
        rows.insert(upper, (at, round_digits(edge_at(columns[0], at))));
        if three {
            min.insert(upper, round_digits(edge_at(columns[1], at)));
            max.insert(upper, round_digits(edge_at(columns[2], at)));
        }
    }
    WaveTable {
        rows,
        min,
        max,
        ..table.clone()
    }
}

// Consistency with the I-V tables

fn table_at(table: &Reduced, voltage: f64) -> f64 {
    let rows = &table.rows;
    if voltage <= rows[0].0 {
        return rows[0].1;
    }
    if voltage >= rows[rows.len() - 1].0 {
        return rows[rows.len() - 1].1;
    }
    let upper = rows.partition_point(|row| row.0 < voltage);
    let ((v0, i0), (v1, i1)) = (rows[upper - 1], rows[upper]);
    i0 + (i1 - i0) * (voltage - v0) / (v1 - v0)
}

/// Current into the pin that the I-V tables give at `pad` volts, OUT high or low.
/// Each table holds its end value beyond its last row.
pub fn table_current(tables: &[Reduced], high: bool, pad: f64, vddio: f64) -> Result<f64> {
    let find = |kind: Kind| {
        tables
            .iter()
            .find(|table| table.kind == kind)
            .with_context(|| format!("no [{}] table", kind.keyword()))
    };
    let driver = if high {
        table_at(find(Kind::Pullup)?, vddio - pad)
    } else {
        table_at(find(Kind::Pulldown)?, pad)
    };
    Ok(driver
        + table_at(find(Kind::GndClamp)?, pad)
        + table_at(find(Kind::PowerClamp)?, vddio - pad))
}

/// The pad voltage at which the I-V tables meet R_fixture to V_fixture.
pub fn iv_level(
    tables: &[Reduced],
    high: bool,
    r_fixture: f64,
    v_fixture: f64,
    vddio: f64,
) -> Result<f64> {
    let excess = |pad: f64| -> Result<f64> {
        Ok(table_current(tables, high, pad, vddio)? - (v_fixture - pad) / r_fixture)
    };
    let (mut low, mut high_end) = (-vddio, 2.0 * vddio);
    if excess(low)? > 0.0 || excess(high_end)? < 0.0 {
        bail!("the I-V tables do not meet the fixture between -VDDIO and 2 VDDIO");
    }
    for _ in 0..100 {
        let middle = 0.5 * (low + high_end);
        if excess(middle)? > 0.0 {
            high_end = middle;
        } else {
            low = middle;
        }
    }
    Ok(0.5 * (low + high_end))
}

// C_comp

/// C_comp from the charge into PAD over the step, less the DC current that
/// the pad draws at each voltage on the way (a line between the two levels).
/// Each level's current is the mean over its quiet span, because trapezoidal
/// integration leaves the current alternating by tens of nA from point to point
/// long after the step.
pub fn capacitance(columns: &Columns, step_start: f64) -> Result<f64> {
    let time = column(columns, TIME)?;
    let pad = column(columns, PAD)?;
    let current = column(columns, CURRENT)?;
    if time.len() != pad.len() || time.len() != current.len() || time.len() < 3 {
        bail!("capacitance transient has {} points", time.len());
    }
    let first = time.partition_point(|&t| t < step_start);
    if first == 0 || first >= time.len() - 1 {
        bail!("capacitance transient does not hold its step");
    }
    let last = time.len() - 1;
    let mean = |from: usize, to: usize| {
        if to == from {
            return current[from];
        }
        let area: f64 = (from + 1..=to)
            .map(|k| 0.5 * (current[k] + current[k - 1]) * (time[k] - time[k - 1]))
            .sum();
        area / (time[to] - time[from])
    };
    let tail = time.partition_point(|&t| t < time[last] - 0.2 * (time[last] - step_start));
    let (v_start, v_end) = (pad[first - 1], pad[last]);
    let (i_start, i_end) = (mean(0, first - 1), mean(tail.min(last - 1), last));
    let dv = v_end - v_start;
    if !(dv.abs() > 0.0) {
        bail!("PAD did not move in the capacitance step");
    }
    let dc = |v: f64| i_start + (i_end - i_start) * (v - v_start) / dv;
    let mut charge = 0.0;
    for k in first..=last {
        let dt = time[k] - time[k - 1];
        let excess = |j: usize| current[j] - dc(pad[j]);
        charge += 0.5 * (excess(k) + excess(k - 1)) * dt;
    }
    let c = charge / dv;
    if !(c > 0.0) {
        bail!("capacitance step gives {c} F");
    }
    Ok(c)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::{DEFAULT_REQUEST, Request};

    fn settings() -> WaveformSettings {
        Request::parse(DEFAULT_REQUEST).unwrap().waveform
    }

    fn edge(points: &[(f64, f64)]) -> Edge {
        Edge {
            time: points.iter().map(|p| p.0).collect(),
            voltage: points.iter().map(|p| p.1).collect(),
        }
    }

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs().max(1e-30)
    }

    #[test]
    fn crossing_interpolates_either_way() {
        let up = edge(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.0), (3e-9, 1.0)]);
        assert!(close(crossing(&up, 0.25).unwrap(), 1.25e-9, 1e-12));
        let down = edge(&[(0.0, 1.0), (1e-9, 1.0), (2e-9, 0.0)]);
        assert!(close(crossing(&down, 0.25).unwrap(), 1.75e-9, 1e-12));
        // a level met at a point, and one never met
        assert_eq!(crossing(&up, 0.0), Some(0.0));
        assert_eq!(crossing(&up, 1.5), None);
    }

    #[test]
    fn ramp_rate_of_a_straight_edge() {
        // 0 to 2 V between 1 and 2 ns: 20 % at 1.2 ns, 80 % at 1.8 ns
        let up = edge(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, 2.0), (5e-9, 2.0)]);
        let rate = ramp_rate(&up, 0.0, 2.0).unwrap();
        assert!(
            close(rate.dv, 1.2, 1e-9) && close(rate.dt, 0.6e-9, 1e-6),
            "{rate:?}"
        );

        // falling from 3.3 V to 0.3 V in 3 ns: dV 1.8 V over 1.8 ns
        let down = edge(&[(0.0, 3.3), (1e-9, 3.3), (4e-9, 0.3)]);
        let rate = ramp_rate(&down, 3.3, 0.3).unwrap();
        assert!(
            close(rate.dv, 1.8, 1e-9) && close(rate.dt, 1.8e-9, 1e-6),
            "{rate:?}"
        );

        // an edge that stops short of 80 %
        let short = edge(&[(0.0, 0.0), (1e-9, 1.5)]);
        let error = ramp_rate(&short, 0.0, 2.0).unwrap_err().to_string();
        assert!(error.contains("80 %"), "{error}");
    }

    fn run(time: Vec<f64>, pad: Vec<f64>, high: f64) -> FixtureRun {
        FixtureRun {
            fixture: Fixture::Vssio,
            v_fixture: 0.0,
            high,
            low: pad[0],
            time,
            pad,
        }
    }

    #[test]
    fn edges_start_at_each_input_midpoint() {
        let window = Window {
            lead: 0.2e-9,
            edge: 0.1e-9,
            half: 10e-9,
        };
        assert!(close(window.rise_zero(), 0.25e-9, 1e-12));
        assert!(close(window.fall_zero(), 10.25e-9, 1e-12));
        assert!(close(window.stop(), 20.25e-9, 1e-12));

        let time: Vec<f64> = (0..=81).map(|k| k as f64 * 0.25e-9).collect();
        let pad: Vec<f64> = time
            .iter()
            .map(|&t| {
                if t < 2e-9 {
                    0.0
                } else if t < 12e-9 {
                    1.0
                } else {
                    0.0
                }
            })
            .collect();
        let (rising, falling) = edges(&run(time, pad, 1.0), &window);
        assert_eq!(rising.time[0], 0.0);
        assert!(close(*rising.time.last().unwrap(), 10e-9, 1e-9));
        assert!(close(*falling.time.last().unwrap(), 10e-9, 1e-9));
        assert!(rising.time.windows(2).all(|pair| pair[1] > pair[0]));
        // the step at 2 ns is 1.75 ns after the rising input midpoint
        assert!(close(crossing(&rising, 0.5).unwrap(), 1.625e-9, 1e-9));
        assert_eq!(*rising.voltage.last().unwrap(), 1.0);
        assert_eq!(*falling.voltage.last().unwrap(), 0.0);
    }

    #[test]
    fn settle_residual_just_inside_and_past_the_limit() {
        let window = Window {
            lead: 0.0,
            edge: 0.0,
            half: 10e-9,
        };
        let time = vec![0.0, 5e-9, 10e-9, 15e-9, 20e-9];
        // rising ends 0.49 % short of 1 V, falling 0.51 % above 0 V
        let done = run(time.clone(), vec![0.0, 0.9, 0.9951, 0.1, 0.0], 1.0);
        let (rising, falling) = settle_residual(&done, &window);
        assert!(close(rising, 0.0049, 1e-6) && falling == 0.0);
        let late = run(time, vec![0.0, 0.9, 1.0, 0.1, 0.0051], 1.0);
        let (rising, falling) = settle_residual(&late, &window);
        assert!(rising == 0.0 && close(falling, 0.0051, 1e-6));
        assert!(falling > settings().settle && 0.0049 < settings().settle);
    }

    #[test]
    fn worst_residual_in_either_order() {
        let window = Window {
            lead: 0.0,
            edge: 0.0,
            half: 10e-9,
        };
        let time = vec![0.0, 5e-9, 10e-9, 15e-9, 20e-9];
        let near = run(time.clone(), vec![0.0, 0.9, 0.999, 0.1, 0.0], 1.0);
        let mut far = run(time.clone(), vec![0.0, 0.9, 1.0, 0.1, 0.02], 1.0);
        far.fixture = Fixture::Vddio;
        for runs in [
            vec![near.clone(), far.clone()],
            vec![far.clone(), near.clone()],
        ] {
            let (worst, fixture) = worst_residual(&runs, &window);
            assert!(close(worst, 0.02, 1e-9) && fixture == Fixture::Vddio);
        }
        let mut broken = near.clone();
        broken.pad[4] = f64::NAN;
        assert_eq!(worst_residual(&[near, broken], &window).0, f64::INFINITY);
    }

    #[test]
    fn fixture_run_rejects_a_wrong_time_axis_and_no_swing() {
        let window = Window {
            lead: 0.2e-9,
            edge: 0.1e-9,
            half: 1e-9,
        };
        let high = Columns::from([(PAD.to_string(), vec![1.5])]);
        let wave = |time: Vec<f64>, pad: Vec<f64>| {
            Columns::from([(TIME.to_string(), time), (PAD.to_string(), pad)])
        };
        let good = wave(vec![0.0, 1e-9, 2.25e-9], vec![0.0, 1.5, 0.0]);
        assert!(fixture_run(&high, &good, Fixture::Vssio, 3.3, &window).is_ok());
        let short = wave(vec![0.0, 1e-9, 2e-9], vec![0.0, 1.5, 0.0]);
        assert!(fixture_run(&high, &short, Fixture::Vssio, 3.3, &window).is_err());
        let late = wave(vec![1e-12, 1e-9, 2.25e-9], vec![0.0, 1.5, 0.0]);
        assert!(fixture_run(&high, &late, Fixture::Vssio, 3.3, &window).is_err());
        let flat = Columns::from([(PAD.to_string(), vec![1e-5])]);
        let error = fixture_run(&flat, &good, Fixture::Vssio, 3.3, &window).unwrap_err();
        assert!(error.to_string().contains("no swing"), "{error}");
        let missing = Columns::from([(TIME.to_string(), vec![0.0, 1e-9, 2.25e-9])]);
        assert!(fixture_run(&high, &missing, Fixture::Vssio, 3.3, &window).is_err());
    }
    #[test]
    fn rows_keep_the_edge_within_tolerance() {
        let time: Vec<f64> = (0..=2000).map(|k| k as f64 * 1e-11).collect();
        let voltage: Vec<f64> = time
            .iter()
            .map(|t| 1.5 * (1.0 - (-t / 2e-9).exp()))
            .collect();
        let settings = settings();
        let table = reduce_edge(&Edge { time, voltage }, 1.5, 0.0, &settings);
        assert!(table.worst_ratio <= 1.0);
        assert!(table.rows.len() < settings.max_rows);
        assert_eq!(table.rows[0], (0.0, 0.0));

        // a row limit too small to meet the tolerance is reported, not hidden
        let tight = WaveformSettings {
            max_rows: 3,
            start_rows: 2,
            ..settings
        };
        let time: Vec<f64> = (0..=2000).map(|k| k as f64 * 1e-11).collect();
        let voltage: Vec<f64> = time
            .iter()
            .map(|t| 1.5 * (1.0 - (-t / 2e-9).exp()))
            .collect();
        let table = reduce_edge(&Edge { time, voltage }, 1.5, 0.0, &tight);
        assert_eq!(table.rows.len(), 3);
        assert!(table.misses());
    }

    #[test]
    fn rows_into_vddio_are_held_across_the_fixture() {
        // a 41 mV edge down from a 3.3 V fixture: 1 % of 3.3 V would pass a flat table
        let time: Vec<f64> = (0..=2000).map(|k| k as f64 * 1e-11).collect();
        let voltage: Vec<f64> = time
            .iter()
            .map(|t| 3.3 - 0.041 * (1.0 - (-t / 2e-9).exp()))
            .collect();
        let edge = Edge { time, voltage };
        let table = reduce_edge(&edge, 0.041, 3.3, &settings());
        assert!(table.worst_ratio <= 1.0);
        let loose = reduce_edge(&edge, 0.041, 0.0, &settings());
        assert!(loose.rows.len() < table.rows.len());

        // every dense point lies within 1 % of its voltage across the fixture, or 0.2 % of
        // the swing, of the rows' line (rows are rounded to six digits)
        for (&t, &v) in edge.time.iter().zip(&edge.voltage) {
            let upper = table
                .rows
                .partition_point(|row| row.0 < t)
                .clamp(1, table.rows.len() - 1);
            let ((t0, v0), (t1, v1)) = (table.rows[upper - 1], table.rows[upper]);
            let line = v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            let bound = (0.01 * (v - 3.3).abs()).max(0.002 * 0.041);
            assert!((line - v).abs() <= bound + 5e-6, "{t}: {line} against {v}");
        }
    }

    fn iv(kind: Kind, rows: Vec<(f64, f64)>) -> Reduced {
        Reduced {
            kind,
            rows,
            min: Vec::new(),
            max: Vec::new(),
            full_scale: 1.0,
            worst_ratio: 0.0,
        }
    }

    #[test]
    fn iv_level_by_hand() {
        // 20 ohm pull-down, 25 ohm pull-up, clamps that carry nothing
        let vddio = 3.3;
        let tables = vec![
            iv(Kind::Pulldown, vec![(-3.3, -0.165), (6.6, 0.33)]),
            iv(Kind::Pullup, vec![(-3.3, 0.132), (6.6, -0.264)]),
            iv(Kind::GndClamp, vec![(-3.3, 0.0), (3.3, 0.0)]),
            iv(Kind::PowerClamp, vec![(-3.3, 0.0), (0.0, 0.0)]),
        ];
        // low into 50 ohm to VDDIO: 3.3 * 20 / 70
        let low = iv_level(&tables, false, 50.0, vddio, vddio).unwrap();
        assert!(close(low, 3.3 * 20.0 / 70.0, 1e-9), "{low}");
        // high into 50 ohm to VSSIO: 3.3 * 50 / 75
        let high = iv_level(&tables, true, 50.0, 0.0, vddio).unwrap();
        assert!(close(high, 2.2, 1e-9), "{high}");
        // high into 50 ohm to VDDIO stays at VDDIO, low into VSSIO at 0
        assert!(iv_level(&tables, true, 50.0, vddio, vddio).unwrap() - vddio < 1e-9);
        assert!(iv_level(&tables, false, 50.0, 0.0, vddio).unwrap().abs() < 1e-9);

        // a table missing is an error
        assert!(iv_level(&tables[1..], false, 50.0, vddio, vddio).is_err());
    }

    #[test]
    fn table_current_holds_end_values() {
        let tables = vec![
            iv(Kind::Pulldown, vec![(0.0, 0.0), (1.0, 0.01)]),
            iv(Kind::Pullup, vec![(0.0, 0.0), (1.0, -0.02)]),
            iv(Kind::GndClamp, vec![(-1.0, -0.1), (0.0, 0.0)]),
            iv(Kind::PowerClamp, vec![(-1.0, 0.2), (0.0, 0.0)]),
        ];
        // past the last row each table keeps its end value
        assert!(close(
            table_current(&tables, false, 2.0, 3.0).unwrap(),
            0.01,
            1e-12
        ));
        assert!(close(
            table_current(&tables, false, -2.0, 3.0).unwrap(),
            -0.1,
            1e-12
        ));
        // pull-up at VDDIO - 0.5 V, between rows
        assert!(close(
            table_current(&tables, true, 2.5, 3.0).unwrap(),
            -0.01,
            1e-12
        ));
        // POWER Clamp at VDDIO + 0.5 V
        // above VDDIO the pull-up holds its row at 0 V and the POWER Clamp takes over
        assert!(close(
            table_current(&tables, true, 3.5, 3.0).unwrap(),
            0.1,
            1e-12
        ));
    }

    fn step_columns(c: f64, conductance: f64, dv: f64) -> Columns {
        // PAD moves by dv along a raised cosine from 1 to 1.5 ns; i = C dv/dt + G v
        let time: Vec<f64> = (0..=600).map(|k| k as f64 * 1e-11).collect();
        let phase = |t: f64| (((t - 1e-9) / 0.5e-9).clamp(0.0, 1.0)) * std::f64::consts::PI;
        let pad: Vec<f64> = time
            .iter()
            .map(|&t| 1.6 + dv * 0.5 * (1.0 - phase(t).cos()))
            .collect();
        let current: Vec<f64> = time
            .iter()
            .zip(&pad)
            .map(|(&t, &v)| {
                let inside = (1e-9..=1.5e-9).contains(&t);
                let slope = if inside {
                    dv * 0.5 * phase(t).sin() * std::f64::consts::PI / 0.5e-9
                } else {
                    0.0
                };
                c * slope + conductance * v
            })
            .collect();
        Columns::from([
            (TIME.to_string(), time),
            (PAD.to_string(), pad),
            (CURRENT.to_string(), current),
        ])
    }

    #[test]
    fn capacitance_from_charge_by_hand() {
        // 2 pF with 1 uA/V of leakage: the leakage must not count as charge
        let c = capacitance(&step_columns(2e-12, 1e-6, 0.1), 1e-9).unwrap();
        assert!(close(c, 2e-12, 1e-3), "{c}");
        // a step down gives the same capacitance, and half the charge half of it
        let c = capacitance(&step_columns(2e-12, 1e-6, -0.1), 1e-9).unwrap();
        assert!(close(c, 2e-12, 1e-3), "{c}");
        let c = capacitance(&step_columns(1e-12, 1e-6, 0.1), 1e-9).unwrap();
        assert!(close(c, 1e-12, 1e-3), "{c}");

        // the current alternating by 100 nA from point to point after the step, as
        // trapezoidal integration leaves it, must not count
        let mut ringing = step_columns(2e-12, 1e-6, 0.1);
        let current = ringing.get_mut(CURRENT).unwrap();
        for (k, value) in current.iter_mut().enumerate().skip(200) {
            *value += if k % 2 == 0 { 1e-7 } else { -1e-7 };
        }
        let c = capacitance(&ringing, 1e-9).unwrap();
        let clean = capacitance(&step_columns(2e-12, 1e-6, 0.1), 1e-9).unwrap();
        assert!(close(c, clean, 1e-4), "{c} against {clean}");

        // no step, a step outside the run, a vector missing
        assert!(capacitance(&step_columns(2e-12, 1e-6, 0.0), 1e-9).is_err());
        assert!(capacitance(&step_columns(2e-12, 1e-6, 0.1), 1e-6).is_err());
        let mut missing = step_columns(2e-12, 1e-6, 0.1);
        missing.remove(CURRENT);
        assert!(capacitance(&missing, 1e-9).is_err());
    }

    #[test]
    fn rows_are_added_at_given_times_in_order() {
        let typ = edge(&[(0.0, 0.0), (1e-9, 1.0), (3e-9, 2.0)]);
        let other = edge(&[(0.0, 0.0), (1e-9, 2.0), (3e-9, 4.0)]);
        let table = WaveTable {
            rows: vec![(0.0, 0.0), (3e-9, 2.0)],
            min: vec![0.0, 4.0],
            max: vec![0.0, 4.0],
            swing: 2.0,
            worst_ratio: 0.0,
        };
        // 2 ns lies on the second segment, 0.5 ns on the first; 3 ns is a row
        let added = with_rows_at(&table, &[&typ, &other, &other], &[2e-9, 0.5e-9, 3e-9]);
        assert_eq!(
            added.rows,
            vec![(0.0, 0.0), (0.5e-9, 0.5), (2e-9, 1.5), (3e-9, 2.0)]
        );
        assert_eq!(added.min, vec![0.0, 1.0, 3.0, 4.0]);
        assert_eq!(added.max, added.min);
        let typ_only = WaveTable {
            min: Vec::new(),
            max: Vec::new(),
            ..table
        };
        let added = with_rows_at(&typ_only, &[&typ], &[2e-9]);
        assert_eq!(added.rows.len(), 3);
        assert!(added.min.is_empty());
    }

    #[test]
    fn edge_columns_share_rows_and_a_short_run_holds_its_end() {
        let ramp = |end: f64, settle: f64| Edge {
            time: (0..=200).map(|k| end * k as f64 / 200.0).collect(),
            voltage: (0..=200)
                .map(|k| settle * (1.0 - (-(end * k as f64 / 200.0) / 1e-9).exp()))
                .collect(),
        };
        let typ = ramp(10e-9, 2.0);
        let slow = ramp(20e-9, 1.8);
        let fast = ramp(10e-9, 2.2);
        let settings = WaveformSettings {
            r_fixture: 50.0,
            half_window: 10e-9,
            doublings: 0,
            settle: 0.005,
            lead: 0.2e-9,
            edge: 0.1e-9,
            tmax: 1e-10,
            reltol: 1e-5,
            trtol: 7.0,
            start_rows: 10,
            max_rows: 1000,
            tolerance_point: 0.01,
            tolerance_full_scale: 0.002,
        };
        let table = reduce_edges([&typ, &slow, &fast], [2.0, 1.8, 2.2], [0.0; 3], &settings);
        assert!(table.worst_ratio <= 1.0);
        assert_eq!(table.rows[table.rows.len() - 1].0, 20e-9);

        // past its own end the typ column holds its last value
        assert_eq!(
            table.rows[table.rows.len() - 1].1,
            round_digits(typ.voltage[200])
        );
        for (index, &(time, _)) in table.rows.iter().enumerate() {
            assert!((table.min[index] - edge_at(&slow, time)).abs() <= 1e-5);
            assert!((table.max[index] - edge_at(&fast, time)).abs() <= 1e-5);
        }
        let waveform = table.waveform(50.0, [3.3, 3.0, 3.6]);
        assert_eq!(
            (waveform.v_fixture_min, waveform.v_fixture_max),
            (Some(3.0), Some(3.6))
        );
        assert!(waveform.rows.iter().all(|row| row.voltage.min.is_some()));
    }
}
