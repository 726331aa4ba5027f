// Min and max columns: the envelope over every corner and temperature

use crate::table::{Curve, interpolate};
use anyhow::{Result, bail};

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

/// Runs behind the min and max columns of one edge's V-T tables.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct EdgePicks {
    pub min: usize,
    pub max: usize,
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

/// The runs whose edge is latest (min column) and earliest (max column).
/// `crossings` holds each run's 50 % crossing, already the later of its
/// fixtures, so one run gives every fixture's table of a column.
pub fn edge_picks(crossings: &[f64], min_runs: &[usize], max_runs: &[usize]) -> Result<EdgePicks> {
    Ok(EdgePicks {
        min: extreme(crossings, min_runs, Pick::Greatest)?,
        max: extreme(crossings, max_runs, Pick::Least)?,
    })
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

    #[test]
    fn edge_picks_latest_for_min_and_earliest_for_max() {
        let crossings = [1.0e-9, 3.0e-9, 2.0e-9];
        for (min_runs, max_runs) in [([0, 1, 2], [0, 1, 2]), ([2, 1, 0], [2, 1, 0])] {
            let picks = edge_picks(&crossings, &min_runs, &max_runs).unwrap();
            assert_eq!(picks, EdgePicks { min: 1, max: 0 });
        }
        // only the runs of each column count
        let picks = edge_picks(&crossings, &[0, 2], &[1, 2]).unwrap();
        assert_eq!(picks, EdgePicks { min: 2, max: 2 });
        assert!(edge_picks(&crossings, &[], &[0]).is_err());
        assert!(edge_picks(&crossings, &[3], &[0]).is_err());
        assert!(edge_picks(&[f64::NAN], &[0], &[0]).is_err());
    }
}
