// Composite min and max columns: the envelope of the runs' switching, played
// into the fixtures with the column's own I-V tables

use super::{Coefficients, Drive, FixtureEdge, IvSet, driver, log_grid, solve};
use crate::config::WaveformSettings;
use crate::run::deck::{Fixture, Window, number};
use crate::run::pool::{Job, RunResult};
use crate::surrogate::shape::value_at;
use crate::tables::PointRun;
use crate::tables::envelope::Pick;
use crate::tables::iv::{Curve, Kind, Reduced};
use crate::tables::waveform::{FixtureRun, edges};
use anyhow::{Context, Result, bail};
use std::fmt::Write as _;

/// Largest step of the behavioural transient, and its tolerance.
pub const PLAYBACK_TMAX: f64 = 10e-12;
pub const PLAYBACK_RELTOL: f64 = 1e-6;

/// A time span over which one run sets a composite coefficient. `run`
/// indexes the runs as given.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TimeSpan {
    pub from: f64,
    pub to: f64,
    pub run: usize,
}

/// The runs behind the pull-up's and the pull-down's coefficient.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Switching {
    pub up: Vec<TimeSpan>,
    pub down: Vec<TimeSpan>,
}

impl Switching {
    /// Every run named, once each, in order of first use.
    pub fn runs(&self) -> Vec<usize> {
        let mut runs = Vec::new();
        for span in self.up.iter().chain(&self.down) {
            if !runs.contains(&span.run) {
                runs.push(span.run);
            }
        }
        runs
    }
}

/// Ku and Kd of a composite column with the runs behind them.
#[derive(Debug, Clone, PartialEq)]
pub struct Composite {
    pub coefficients: Coefficients,
    pub switching: Switching,
}

fn spans_of(time: &[f64], winners: &[usize]) -> Vec<TimeSpan> {
    let mut spans: Vec<TimeSpan> = Vec::new();
    for (k, &run) in winners.iter().enumerate() {
        let at = time[k];
        match spans.last_mut() {
            Some(span) if span.run == run => span.to = at,
            _ => spans.push(TimeSpan {
                from: at,
                to: at,
                run,
            }),
        }
    }
    spans
}

/// A run keeps a composite coefficient until another is beyond it by this
/// much, so that runs a few parts in 1e5 apart in a quiet stretch do not
/// trade it at every grid time.
pub const SWITCH_SLACK: f64 = 1e-4;

/// The run that `pick` prefers, keeping `incumbent` unless another is beyond
/// it by more than `SWITCH_SLACK`, and otherwise the first on a tie.
fn extreme(values: &[f64], pick: Pick, incumbent: Option<usize>) -> usize {
    let beyond = |value: f64, than: f64, slack: f64| match pick {
        Pick::Least => value < than - slack,
        Pick::Greatest => value > than + slack,
    };
    let mut best = 0;
    for (index, &value) in values.iter().enumerate() {
        if beyond(value, values[best], 0.0) {
            best = index;
        }
    }
    match incumbent {
        Some(kept) if !beyond(values[best], values[kept], SWITCH_SLACK) => kept,
        _ => best,
    }
}

/// Switching of a min (`slowest`) or max column of one edge. At each time the
/// min column takes the least turning-on and the greatest turning-off
/// coefficient over the runs, and the max column the reverse, to within
/// `SWITCH_SLACK`. On a rising
/// edge the pull-up turns on, on a falling edge the pull-down.
pub fn composite(runs: &[&Coefficients], rising: bool, slowest: bool) -> Result<Composite> {
    let Some(first) = runs.first() else {
        bail!("a composite column needs at least one run")
    };
    for run in runs {
        if run.time != first.time {
            bail!("the runs' coefficients are on different time grids");
        }
        if run.up.len() != run.time.len() || run.down.len() != run.time.len() {
            bail!("a run's coefficients do not match its time grid");
        }
        if run.up.iter().chain(&run.down).any(|k| !k.is_finite()) {
            bail!("a run's coefficients are not finite");
        }
    }
    let (on, off) = if slowest {
        (Pick::Least, Pick::Greatest)
    } else {
        (Pick::Greatest, Pick::Least)
    };
    let (up_pick, down_pick) = if rising { (on, off) } else { (off, on) };
    let mut coefficients = Coefficients {
        time: first.time.clone(),
        up: Vec::new(),
        down: Vec::new(),
    };
    let (mut up_runs, mut down_runs): (Vec<usize>, Vec<usize>) = (Vec::new(), Vec::new());
    for k in 0..first.time.len() {
        let ups: Vec<f64> = runs.iter().map(|run| run.up[k]).collect();
        let run = extreme(&ups, up_pick, up_runs.last().copied());
        coefficients.up.push(ups[run]);
        up_runs.push(run);
        let downs: Vec<f64> = runs.iter().map(|run| run.down[k]).collect();
        let run = extreme(&downs, down_pick, down_runs.last().copied());
        coefficients.down.push(downs[run]);
        down_runs.push(run);
    }
    Ok(Composite {
        switching: Switching {
            up: spans_of(&first.time, &up_runs),
            down: spans_of(&first.time, &down_runs),
        },
        coefficients,
    })
}

// Coefficients of a characterised run

fn rows_of(curve: &Curve) -> Vec<(f64, f64)> {
    curve
        .voltage
        .iter()
        .copied()
        .zip(curve.current.iter().copied())
        .collect()
}

/// A run's own dense I-V tables, supply and C_comp.
pub fn run_drive(run: &PointRun) -> Result<Drive> {
    let curve = |kind: Kind| -> Result<Vec<(f64, f64)>> {
        let index = Kind::ALL
            .iter()
            .position(|&k| k == kind)
            .expect("every kind is listed");
        run.curves
            .get(index)
            .map(rows_of)
            .with_context(|| format!("{} has no [{}] curve", run.label(), kind.keyword()))
    };
    Ok(Drive {
        iv: IvSet {
            pulldown: curve(Kind::Pulldown)?,
            pullup: curve(Kind::Pullup)?,
            gnd_clamp: curve(Kind::GndClamp)?,
            power_clamp: curve(Kind::PowerClamp)?,
        },
        vddio: run.point.vddio,
        c_comp: run.c_comp,
    })
}

/// Tables of one column of a model's reduced I-V tables.
pub fn column_drive(tables: &[Reduced], column: usize, vddio: f64, c_comp: f64) -> Result<Drive> {
    let rows = |kind: Kind| -> Result<Vec<(f64, f64)>> {
        let table = tables
            .iter()
            .find(|table| table.kind == kind)
            .with_context(|| format!("no [{}] table", kind.keyword()))?;
        Ok(table.column(column))
    };
    Ok(Drive {
        iv: IvSet {
            pulldown: rows(Kind::Pulldown)?,
            pullup: rows(Kind::Pullup)?,
            gnd_clamp: rows(Kind::GndClamp)?,
            power_clamp: rows(Kind::PowerClamp)?,
        },
        vddio,
        c_comp,
    })
}

fn edge_into(
    run: &FixtureRun,
    edge: &crate::tables::waveform::Edge,
    r_fixture: f64,
) -> FixtureEdge {
    FixtureEdge {
        r_fixture,
        v_fixture: run.v_fixture,
        time: edge.time.clone(),
        voltage: edge.voltage.clone(),
    }
}

/// What a composite needs of one run: its own tables and supply, and both
/// edges into both fixtures (rising, then falling).
#[derive(Debug, Clone, PartialEq)]
pub struct RunEdges {
    pub drive: Drive,
    pub edges: [[FixtureEdge; 2]; 2],
}

impl RunEdges {
    /// Last time of any of its edges.
    pub fn end(&self) -> f64 {
        self.edges
            .iter()
            .flatten()
            .filter_map(|edge| edge.time.last().copied())
            .fold(0.0, f64::max)
    }

    /// Ku and Kd of both edges on `grid`.
    pub fn coefficients(&self, grid: &[f64]) -> Result<[Coefficients; 2]> {
        let [rising, falling] = &self.edges;
        Ok([
            solve(&self.drive, [&rising[0], &rising[1]], grid)?,
            solve(&self.drive, [&falling[0], &falling[1]], grid)?,
        ])
    }
}

/// A characterised run as its own dense I-V tables and fixture transients.
pub fn run_edges(run: &PointRun, settings: &WaveformSettings) -> Result<RunEdges> {
    let drive = run_drive(run)?;
    let [first, second] = &run.fixtures[..] else {
        bail!(
            "{} has {} fixtures; playback needs two",
            run.label(),
            run.fixtures.len()
        )
    };
    let split = |fixture: &FixtureRun| {
        let (up, down) = edges(fixture, &Window::of_run(settings, fixture));
        (
            edge_into(fixture, &up, settings.r_fixture),
            edge_into(fixture, &down, settings.r_fixture),
        )
    };
    let (first_up, first_down) = split(first);
    let (second_up, second_down) = split(second);
    Ok(RunEdges {
        drive,
        edges: [[first_up, second_up], [first_down, second_down]],
    })
}

/// A min (`slowest`) or max column ready to play: its composite switching
/// over `runs` (indices into `runs` in the spans) and the behavioural deck
/// that plays `drive`, the column's own tables, into the fixtures. It needs
/// tables and edges alone, with no run, so `predict` can call it with
/// predicted ones.
pub struct ColumnPlayback {
    pub job: Job,
    pub window: Window,
    pub switching: [Switching; 2],
}

#[allow(clippy::too_many_arguments)]
pub fn column_playback(
    name: &str,
    drive: &Drive,
    runs: &[RunEdges],
    slowest: bool,
    fixtures: &[Fixture],
    r_fixture: f64,
    lead: f64,
    edge: f64,
) -> Result<ColumnPlayback> {
    let end = runs.iter().map(RunEdges::end).fold(0.0, f64::max);
    if !(end > 0.0) {
        bail!("column {name} has no run with an edge");
    }
    let grid = log_grid(end);
    let solved = runs
        .iter()
        .enumerate()
        .map(|(index, run)| {
            run.coefficients(&grid)
                .with_context(|| format!("switching coefficients of run {index} of {name}"))
        })
        .collect::<Result<Vec<_>>>()?;
    let mut coefficients = Vec::new();
    let mut switching = Vec::new();
    for (which, rising) in [(0, true), (1, false)] {
        let each: Vec<&Coefficients> = solved.iter().map(|pair| &pair[which]).collect();
        let combined = composite(&each, rising, slowest)?;
        coefficients.push(combined.coefficients);
        switching.push(combined.switching);
    }
    let window = Window {
        lead,
        edge,
        half: end,
    };
    let falling = coefficients.pop().expect("two edges");
    let rising = coefficients.pop().expect("two edges");
    let job = fixture_job(
        name,
        drive,
        &[rising, falling],
        fixtures,
        r_fixture,
        &window,
    )?;
    let falling = switching.pop().expect("two edges");
    let rising = switching.pop().expect("two edges");
    Ok(ColumnPlayback {
        job,
        window,
        switching: [rising, falling],
    })
}

// Playback into the fixtures

fn output_name(fixture: Fixture) -> String {
    format!("v(pad_{})", fixture.name())
}

/// A behavioural deck that plays one column into every fixture of its
/// Model_type. `edges` hold the rising and falling switching.
pub fn fixture_job(
    name: &str,
    drive: &Drive,
    edges: &[Coefficients; 2],
    fixtures: &[Fixture],
    r_fixture: f64,
    window: &Window,
) -> Result<Job> {
    let mut deck = format!("* pad-tables playback of {name} into its fixtures\n");
    deck.push_str(&driver(
        "column",
        "the column's I-V tables and C_comp, switched by its composite coefficients",
        drive,
        edges,
        window.rise_zero(),
        window.fall_zero(),
    )?);
    let _ = writeln!(deck, "\nvsupply vddio 0 {}", number(drive.vddio));
    for fixture in fixtures {
        let node = fixture.name();
        let _ = writeln!(deck, "x{node} pad_{node} vddio 0 column");
        let _ = writeln!(
            deck,
            "r{node} pad_{node} fixture_{node} {}",
            number(r_fixture)
        );
        let _ = writeln!(
            deck,
            "vfixture_{node} fixture_{node} 0 {}",
            number(fixture.voltage(drive.vddio))
        );
    }
    let outputs: Vec<String> = fixtures.iter().map(|&f| output_name(f)).collect();
    let _ = writeln!(deck, "\n.options reltol={}", number(PLAYBACK_RELTOL));
    let _ = writeln!(
        deck,
        ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15"
    );
    let _ = writeln!(
        deck,
        "tran {} {} 0 {}",
        number(PLAYBACK_TMAX),
        number(window.stop()),
        number(PLAYBACK_TMAX)
    );
    let _ = writeln!(deck, "wrdata playback.txt {}", outputs.join(" "));
    deck.push_str(".endc\n.end\n");
    Ok(Job {
        name: format!("playback-{name}"),
        deck,
        inputs: Vec::new(),
        outputs: vec!["playback.txt".to_string()],
    })
}

/// Each fixture's transient of a finished playback, as a run of the column.
/// Its high level is where the rising edge ends.
pub fn fixture_runs(
    result: &RunResult,
    fixtures: &[Fixture],
    vddio: f64,
    window: &Window,
) -> Result<Vec<FixtureRun>> {
    let columns = result
        .files
        .get("playback.txt")
        .with_context(|| format!("run {} has no playback.txt", result.name))?;
    let time = columns
        .get("time")
        .with_context(|| format!("run {} has no time vector", result.name))?;
    if time.len() < 3 || time[0] != 0.0 || !time.windows(2).all(|pair| pair[1] > pair[0]) {
        bail!("playback {} has no rising time axis", result.name);
    }
    let last = time[time.len() - 1];
    if (last - window.stop()).abs() > 1e-6 * window.stop() {
        bail!(
            "playback {} ends at {last} s, not {} s",
            result.name,
            window.stop()
        );
    }
    fixtures
        .iter()
        .map(|&fixture| {
            let pad = columns
                .get(&output_name(fixture))
                .with_context(|| format!("run {} has no {}", result.name, output_name(fixture)))?;
            let high = value_at(time, pad, window.fall_zero());
            Ok(FixtureRun {
                fixture,
                v_fixture: fixture.voltage(vddio),
                high,
                low: pad[0],
                time: time.clone(),
                pad: pad.clone(),
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn coefficients(up: &[f64], down: &[f64]) -> Coefficients {
        Coefficients {
            time: (0..up.len()).map(|k| k as f64 * 1e-9).collect(),
            up: up.to_vec(),
            down: down.to_vec(),
        }
    }

    #[test]
    fn least_turning_on_and_greatest_turning_off_in_both_orders() {
        // a turns on first, b turns off last
        let a = coefficients(&[0.0, 0.6, 1.0], &[1.0, 0.2, 0.0]);
        let b = coefficients(&[0.0, 0.4, 1.0], &[1.0, 0.5, 0.0]);
        for (runs, a_index) in [([&a, &b], 0), ([&b, &a], 1)] {
            let b_index = 1 - a_index;
            let slow = composite(&runs, true, true).unwrap();
            assert_eq!(slow.coefficients.up, [0.0, 0.4, 1.0]);
            assert_eq!(slow.coefficients.down, [1.0, 0.5, 0.0]);
            assert!(slow.switching.up.iter().any(|span| span.run == b_index));
            let fast = composite(&runs, true, false).unwrap();
            assert_eq!(fast.coefficients.up, [0.0, 0.6, 1.0]);
            assert_eq!(fast.coefficients.down, [1.0, 0.2, 0.0]);
            assert!(fast.switching.down.iter().any(|span| span.run == a_index));

            // on a falling edge the pull-down turns on
            let slow_falling = composite(&runs, false, true).unwrap();
            assert_eq!(slow_falling.coefficients.down, [1.0, 0.2, 0.0]);
            assert_eq!(slow_falling.coefficients.up, [0.0, 0.6, 1.0]);
        }
    }

    #[test]
    fn spans_follow_the_winner() {
        // b is slower early, a late
        let a = coefficients(&[0.0, 0.5, 0.7, 1.0], &[0.0; 4]);
        let b = coefficients(&[0.0, 0.3, 0.9, 1.0], &[0.0; 4]);
        let slow = composite(&[&a, &b], true, true).unwrap();
        assert_eq!(slow.coefficients.up, [0.0, 0.3, 0.7, 1.0]);
        let spans: Vec<(f64, f64, usize)> = slow
            .switching
            .up
            .iter()
            .map(|span| (span.from, span.to, span.run))
            .collect();
        let time = &a.time;
        assert_eq!(
            spans,
            [(0.0, 0.0, 0), (time[1], time[1], 1), (time[2], time[3], 0)]
        );
        assert_eq!(slow.switching.runs(), [0, 1]);
    }

    #[test]
    fn runs_within_the_slack_keep_one_span() {
        // 1e-5 apart, in both orders, where a quiet coefficient sits near 1
        let a = coefficients(&[1.0, 1.0 - 1e-5, 1.0, 1.0 - 1e-5], &[0.0; 4]);
        let b = coefficients(&[1.0 - 1e-5, 1.0, 1.0 - 1e-5, 1.0], &[0.0; 4]);
        for runs in [[&a, &b], [&b, &a]] {
            let slow = composite(&runs, true, true).unwrap();
            assert_eq!(slow.switching.up.len(), 1, "{:?}", slow.switching.up);
        }
        // just past the slack the other run takes over
        let c = coefficients(&[1.0, 1.0 - 1.1e-4, 1.0, 1.0], &[0.0; 4]);
        let d = coefficients(&[1.0, 1.0, 1.0, 1.0], &[0.0; 4]);
        let slow = composite(&[&d, &c], true, true).unwrap();
        assert_eq!(slow.switching.runs(), [0, 1]);
        assert_eq!(slow.coefficients.up[1], 1.0 - 1.1e-4);
    }

    #[test]
    fn composite_rejects_garbled_runs() {
        let a = coefficients(&[0.0, 1.0], &[1.0, 0.0]);
        let mut shifted = a.clone();
        shifted.time[1] = 2e-9;
        let mut nan = a.clone();
        nan.up[1] = f64::NAN;
        let mut short = a.clone();
        short.down.pop();
        assert!(composite(&[], true, true).is_err());
        assert!(composite(&[&a, &shifted], true, true).is_err());
        assert!(composite(&[&a, &nan], true, false).is_err());
        assert!(composite(&[&short], false, true).is_err());
    }
}
