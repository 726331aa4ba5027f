// V-T edges in the surrogate's form: a log-time alignment from the edge's
// crossings and the voltages on the aligned time axis

use super::represent::pchip_slopes;
use anyhow::{Context, Result, bail, ensure};

/// Fractions of the swing whose mean log crossing time aligns an edge, in
/// fine steps. The crossing of a level just above a plateau jumps when the
/// plateau rises through it (the pad's rising edge into VSSIO holds 17 % of
/// its swing for half a nanosecond at 3.3 V), but the mean over many levels
/// moves by a step of that jump over their count at most. The band lies on
/// the main rise in every run of the default build: above the plateau (at
/// most 24 % of the swing, at 1.65 V) and below the knee (at least 42 %, at
/// 5.5 V and 125 C), past which the crossings sit on the slow tail.
const ALIGN_LOW: f64 = 0.26;
const ALIGN_HIGH: f64 = 0.38;
const ALIGN_COUNT: usize = 201;

fn align_fractions() -> impl Iterator<Item = f64> {
    (0..ALIGN_COUNT)
        .map(|k| ALIGN_LOW + (ALIGN_HIGH - ALIGN_LOW) * k as f64 / (ALIGN_COUNT - 1) as f64)
}

/// Voltages at log-time offsets from the alignment: coarse before the
/// edge, fine across it, then coarse again to the longest window.
const EARLY: usize = 50;
const EARLY_START: f64 = -4.0;
const FINE: usize = 300;
const FINE_START: f64 = -1.5;
const FINE_STEP: f64 = 0.01;
const LATE: usize = 170;
const LATE_STEP: f64 = 0.05;

/// Points added between two samples when an edge is rebuilt, and the least
/// relative spacing kept between them: IBIS rows are written to six digits.
const DENSE: usize = 3;
const SPACING: f64 = 2e-5;

/// Voltage samples of an edge, after its start value.
pub const SAMPLES: usize = EARLY + FINE + LATE;

/// Length of an edge's vector: the alignment, the start value, the samples.
pub const LENGTH: usize = 2 + SAMPLES;

/// An edge as a share of its swing, from its start level (0) to its end
/// level (1), on time from the OUT edge's 50 % point.
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    /// Mean natural log of the alignment crossings in seconds
    pub align: f64,
    /// Start, then the samples at `offsets()` from the alignment
    pub voltages: Vec<f64>,
}

/// Log-time offsets of the samples from the alignment.
pub fn offsets() -> Vec<f64> {
    let early_step = (FINE_START - EARLY_START) / EARLY as f64;
    let mut offsets: Vec<f64> = (0..EARLY)
        .map(|j| EARLY_START + early_step * j as f64)
        .collect();
    offsets.extend((0..FINE).map(|j| FINE_START + FINE_STEP * j as f64));
    let late_start = FINE_START + FINE_STEP * FINE as f64;
    offsets.extend((0..LATE).map(|j| late_start + LATE_STEP * j as f64));
    offsets
}

/// Value at `at` of a curve held at its end values beyond its points.
pub fn value_at(time: &[f64], value: &[f64], at: f64) -> f64 {
    let last = time.len() - 1;
    if at <= time[0] {
        return value[0];
    }
    if at >= time[last] {
        return value[last];
    }
    let upper = time.partition_point(|&t| t < at);
    let (t0, t1) = (time[upper - 1], time[upper]);
    value[upper - 1] + (value[upper] - value[upper - 1]) * (at - t0) / (t1 - t0)
}

/// First time the curve reaches `level`, interpolated between points.
pub fn first_crossing(time: &[f64], value: &[f64], level: f64) -> Option<f64> {
    (1..time.len()).find_map(|k| {
        let (v0, v1) = (value[k - 1] - level, value[k] - level);
        if v0 == 0.0 {
            Some(time[k - 1])
        } else if v0 * v1 < 0.0 || v1 == 0.0 {
            Some(time[k - 1] + (time[k] - time[k - 1]) * v0 / (v0 - v1))
        } else {
            None
        }
    })
}

impl Shape {
    /// The shape of an edge between `from` and `to` volts. Past its last
    /// point the edge holds its value.
    pub fn encode(time: &[f64], voltage: &[f64], from: f64, to: f64) -> Result<Shape> {
        ensure!(
            time.len() == voltage.len() && time.len() >= 2,
            "an edge of {} times and {} voltages",
            time.len(),
            voltage.len()
        );
        ensure!(
            time.iter().chain(voltage).all(|value| value.is_finite()),
            "the edge holds a value that is not finite"
        );
        ensure!(
            time[0] == 0.0 && time.windows(2).all(|pair| pair[1] > pair[0]),
            "edge time does not rise from 0"
        );
        let swing = to - from;
        ensure!(
            swing.is_finite() && swing != 0.0,
            "the edge has no swing ({from} to {to} V)"
        );
        let share: Vec<f64> = voltage.iter().map(|v| (v - from) / swing).collect();

        let mut sum = 0.0;
        for fraction in align_fractions() {
            let t = first_crossing(time, &share, fraction).with_context(|| {
                format!(
                    "the edge never crosses {:.0} % of its swing",
                    100.0 * fraction
                )
            })?;
            if !(t > 0.0) {
                bail!(
                    "the edge is at {:.0} % of its swing at the OUT edge's 50 % point",
                    100.0 * fraction
                );
            }
            sum += t.ln();
        }
        let align = sum / ALIGN_COUNT as f64;

        let mut voltages = vec![share[0]];
        voltages.extend(
            offsets()
                .into_iter()
                .map(|offset| value_at(time, &share, (align + offset).exp())),
        );
        Ok(Shape { align, voltages })
    }

    pub fn to_vector(&self) -> Vec<f64> {
        let mut vector = vec![self.align];
        vector.extend(&self.voltages);
        vector
    }

    pub fn from_vector(vector: &[f64]) -> Result<Shape> {
        ensure!(
            vector.len() == LENGTH,
            "an edge vector of {} values, not {LENGTH}",
            vector.len()
        );
        ensure!(
            vector.iter().all(|value| value.is_finite()),
            "the edge vector holds a value that is not finite"
        );
        Ok(Shape {
            align: vector[0],
            voltages: vector[1..].to_vec(),
        })
    }

    /// Times of the samples.
    pub fn times(&self) -> Vec<f64> {
        offsets()
            .into_iter()
            .map(|offset| (self.align + offset).exp())
            .collect()
    }

    /// The edge as (time, share of the swing) up to `end`: a straight line
    /// from the start to the first sample, then a monotone cubic on log time
    /// through the samples, so that a sample at a bend draws no overshoot.
    /// Past the last sample the edge holds its value.
    pub fn decode(&self, end: f64) -> Result<Vec<(f64, f64)>> {
        ensure!(
            self.voltages.len() == 1 + SAMPLES,
            "an edge of {} voltages, not {}",
            self.voltages.len(),
            1 + SAMPLES
        );
        ensure!(
            self.align.is_finite() && self.voltages.iter().all(|value| value.is_finite()),
            "the edge holds a value that is not finite"
        );
        let times = self.times();
        ensure!(
            end > times[0],
            "edge end {end} s lies before the first sample at {} s",
            times[0]
        );

        let samples = &self.voltages[1..];
        let kept = times.partition_point(|&t| t < end);
        let mut x: Vec<f64> = times[..kept].iter().map(|t| t.ln()).collect();
        let mut y: Vec<f64> = samples[..kept].to_vec();
        let last = if kept < SAMPLES {
            let slopes = pchip_slopes(&times.iter().map(|t| t.ln()).collect::<Vec<_>>(), samples);
            hermite(
                times[kept - 1].ln(),
                times[kept].ln(),
                [samples[kept - 1], samples[kept]],
                [slopes[kept - 1], slopes[kept]],
                end.ln(),
            )
        } else {
            samples[SAMPLES - 1]
        };
        x.push(end.ln());
        y.push(last);
        let slopes = pchip_slopes(&x, &y);

        let mut edge = vec![(0.0, self.voltages[0])];
        for k in 0..x.len() - 1 {
            edge.push((x[k].exp(), y[k]));
            for m in 1..=DENSE {
                let at = x[k] + (x[k + 1] - x[k]) * m as f64 / (DENSE + 1) as f64;
                edge.push((
                    at.exp(),
                    hermite(
                        x[k],
                        x[k + 1],
                        [y[k], y[k + 1]],
                        [slopes[k], slopes[k + 1]],
                        at,
                    ),
                ));
            }
        }
        edge.push((end, last));

        // Points closer than the written digits can tell apart are dropped,
        // as a table row must follow the one before; the end stays
        let mut kept: Vec<(f64, f64)> = Vec::with_capacity(edge.len());
        for point in edge.into_iter().rev() {
            if kept
                .last()
                .is_none_or(|later| point.0 * (1.0 + SPACING) < later.0)
            {
                kept.push(point);
            }
        }
        kept.reverse();
        Ok(kept)
    }
}

/// Cubic Hermite value at `at` between (x0, y0) and (x1, y1).
fn hermite(x0: f64, x1: f64, y: [f64; 2], slope: [f64; 2], at: f64) -> f64 {
    let h = x1 - x0;
    let w = (at - x0) / h;
    let (w2, w3) = (w * w, w * w * w);
    (2.0 * w3 - 3.0 * w2 + 1.0) * y[0]
        + (w3 - 2.0 * w2 + w) * h * slope[0]
        + (-2.0 * w3 + 3.0 * w2) * y[1]
        + (w3 - w2) * h * slope[1]
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::run::deck::{Fixture, Window};
    use crate::run::pool::parse_wrdata;
    use crate::tables::iv::round_digits;
    use crate::tables::waveform::{edges, fixture_run};

    /// Share of the swing at `t` of a synthetic edge: a delayed rise to the
    /// knee, a slow tail to 1, and optionally a dip below the start and a
    /// fall back through 50 % after the first crossing.
    pub fn synthetic(t: f64, delay: f64, knee: f64, dip: f64, second: bool) -> f64 {
        let fast = 1.0 / (1.0 + (-(t - delay) / (0.12 * delay)).exp());
        let tail = 1.0 - (-(t / (12.0 * delay))).exp();
        let mut s = knee * fast + (1.0 - knee) * fast * tail;
        s -= dip * (-((t - 0.5 * delay) / (0.1 * delay)).powi(2)).exp();
        if second {
            s -= 0.15 * (-((t - 1.15 * delay) / (0.06 * delay)).powi(2)).exp();
        }
        s
    }

    /// A first step to `plateau` at 0.4 of the delay, held until the main rise.
    fn two_step(t: f64, delay: f64, plateau: f64) -> f64 {
        let first = 1.0 / (1.0 + (-(t - 0.4 * delay) / (0.02 * delay)).exp());
        let main = 1.0 / (1.0 + (-(t - delay) / (0.03 * delay)).exp());
        plateau * first + (1.0 - plateau) * main
    }

    pub fn sampled(f: impl Fn(f64) -> f64, end: f64) -> (Vec<f64>, Vec<f64>) {
        let mut time = vec![0.0];
        let mut t = 1e-12;
        while t < end {
            time.push(t);
            t *= 1.004;
        }
        time.push(end);
        let value = time.iter().map(|&t| f(t)).collect();
        (time, value)
    }

    /// Worst error of the rebuilt edge at the edge's own points, over a
    /// tenth of the V-T row bound (5 % of the voltage across the fixture or
    /// 1 % of the swing, in shares of the swing), each point judged after the
    /// best time shift within a tenth of the crossing bound (5 % of its time
    /// or 2 ps), as the unseen rows are.
    fn worst_ratio(time: &[f64], share: &[f64], fixture: f64, shape: &Shape, end: f64) -> f64 {
        let edge = shape.decode(end).unwrap();
        let (t, s): (Vec<f64>, Vec<f64>) = edge.into_iter().unzip();
        time.iter()
            .zip(share)
            .map(|(&at, &own)| {
                let bound = 0.1 * (0.05 * (own - fixture).abs()).max(0.01);
                let shift = 0.1 * (0.05 * at).max(2e-12);
                let (from, to) = (at - shift, at + shift);
                let mut values = vec![value_at(&t, &s, from), value_at(&t, &s, to)];
                values.extend(
                    t.iter()
                        .zip(&s)
                        .filter(|(moment, _)| **moment > from && **moment < to)
                        .map(|(_, value)| *value),
                );
                let low = values.iter().copied().fold(f64::INFINITY, f64::min);
                let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
                let error = (low - own).max(own - high).max(0.0);
                error / bound
            })
            .fold(0.0, f64::max)
    }

    fn round_trip(f: impl Fn(f64) -> f64, end: f64) -> f64 {
        let (time, share) = sampled(f, end);
        let shape = Shape::encode(&time, &share, 0.0, 1.0).unwrap();
        worst_ratio(&time, &share, 0.0, &shape, end)
    }

    #[test]
    fn knee_and_tail_survive_the_round_trip() {
        let ratio = round_trip(|t| synthetic(t, 2e-9, 0.75, 0.0, false), 160e-9);
        assert!(ratio <= 1.0, "ratio {ratio}");
    }

    #[test]
    fn dip_and_second_crossing_survive_the_round_trip() {
        let end = 160e-9;
        let (time, share) = sampled(|t| synthetic(t, 2e-9, 0.8, 0.06, true), end);
        assert!(share.iter().any(|&s| s < -0.03), "the synthetic edge dips");
        let middle = first_crossing(&time, &share, 0.5).unwrap();
        let after: Vec<f64> = time
            .iter()
            .zip(&share)
            .filter(|(t, _)| **t > middle)
            .map(|(_, &s)| s)
            .collect();
        assert!(
            after.iter().any(|&s| s < 0.5),
            "the edge crosses 50 % again"
        );
        let ratio = round_trip(|t| synthetic(t, 2e-9, 0.8, 0.06, true), end);
        assert!(ratio <= 1.0, "ratio {ratio}");
    }

    #[test]
    fn plateau_survives_the_round_trip_and_moves_the_alignment_smoothly() {
        let ratio = round_trip(|t| two_step(t, 2e-9, 0.17), 160e-9);
        assert!(ratio <= 1.0, "ratio {ratio}");

        // The plateau rises through the 30 % level, inside the alignment
        // band: that crossing jumps by a quarter of the delay, the alignment
        // by a fiftieth of it
        let encode = |plateau: f64| {
            let (time, share) = sampled(|t| two_step(t, 2e-9, plateau), 160e-9);
            let crossing = first_crossing(&time, &share, 0.3).unwrap();
            (
                crossing,
                Shape::encode(&time, &share, 0.0, 1.0).unwrap().align,
            )
        };
        let (below, below_align) = encode(0.2995);
        let (above, above_align) = encode(0.3005);
        assert!(below - above > 0.5e-9, "{below} {above}");
        let jump = (below / above).ln();
        let step = (below_align - above_align).abs();
        assert!(step < jump / 50.0, "{step} against {jump}");
    }

    #[test]
    fn falling_edge_into_the_supply_round_trips_in_volts() {
        // 3.3 V fixture, falling from 3.3 to 0.7 V
        let end = 160e-9;
        let (time, share) = sampled(|t| synthetic(t, 1.5e-9, 0.7, 0.0, false), end);
        let volts: Vec<f64> = share.iter().map(|s| 3.3 - 2.6 * s).collect();
        let shape = Shape::encode(&time, &volts, 3.3, 0.7).unwrap();
        let again = Shape::encode(&time, &volts, 3.3, 0.7).unwrap();
        assert_eq!(shape, again);
        let ratio = worst_ratio(&time, &share, 0.0, &shape, end);
        assert!(ratio <= 1.0, "ratio {ratio}");
    }

    /// Both edges of a simulated run into one fixture, read from the
    /// deck's own output files.
    fn simulated_round_trip(corner: &str, fixture: Fixture) -> f64 {
        let folder = format!("{}/tests/cases/waveforms", env!("CARGO_MANIFEST_DIR"));
        let read = |kind: &str| {
            let path = format!("{folder}/{corner}_{kind}_{}.txt", fixture.name());
            parse_wrdata(&std::fs::read_to_string(&path).unwrap()).unwrap()
        };
        let window = Window {
            lead: 200e-12,
            edge: 100e-12,
            half: 320e-9,
        };
        let run = fixture_run(&read("high"), &read("wave"), fixture, 3.3, &window).unwrap();
        let (rising, falling) = edges(&run, &window);
        let mut worst: f64 = 0.0;
        for (edge, from, to) in [(rising, run.low, run.high), (falling, run.high, run.low)] {
            let shape = Shape::encode(&edge.time, &edge.voltage, from, to).unwrap();
            let share: Vec<f64> = edge
                .voltage
                .iter()
                .map(|v| (v - from) / (to - from))
                .collect();
            let level = (run.v_fixture - from) / (to - from);
            worst = worst.max(worst_ratio(&edge.time, &share, level, &shape, window.half));
        }
        worst
    }

    #[test]
    fn simulated_edges_survive_the_round_trip() {
        for corner in ["tt", "ff"] {
            for fixture in [Fixture::Vssio, Fixture::Vddio] {
                let ratio = simulated_round_trip(corner, fixture);
                assert!(
                    ratio <= 1.0,
                    "{corner} into {}: ratio {ratio}",
                    fixture.name()
                );
            }
        }
    }

    #[test]
    fn alignment_is_the_mean_log_crossing_by_hand() {
        // A straight ramp to 1 at 10 ns crosses f at f x 10 ns, so the
        // alignment is 10 ns times the geometric mean of the fractions. Over
        // 0.26 to 0.38 that tends to exp((0.38 ln 0.38 - 0.26 ln 0.26) / 0.12
        // - 1), 0.3181, and the 201 fractions give it within 0.2 %.
        let time = vec![0.0, 10e-9, 20e-9];
        let shape = Shape::encode(&time, &[0.0, 1.0, 1.0], 0.0, 1.0).unwrap();
        let limit = ((0.38 * 0.38f64.ln() - 0.26 * 0.26f64.ln()) / 0.12 - 1.0).exp();
        assert!((limit - 0.3181).abs() < 1e-4, "{limit}");
        let ratio = shape.align.exp() / 10e-9;
        assert!((ratio - limit).abs() < 2e-3 * limit, "{ratio}");
    }

    #[test]
    fn vectors_round_trip_and_garbled_ones_fail() {
        let end = 100e-9;
        let (time, share) = sampled(|t| synthetic(t, 2e-9, 0.8, 0.0, false), end);
        let shape = Shape::encode(&time, &share, 0.0, 1.0).unwrap();
        let vector = shape.to_vector();
        assert_eq!(vector.len(), LENGTH);
        assert_eq!(Shape::from_vector(&vector).unwrap(), shape);
        assert!(Shape::from_vector(&vector[1..]).is_err());
        let mut garbled = vector.clone();
        garbled[3] = f64::NAN;
        assert!(Shape::from_vector(&garbled).is_err());
        let mut short = shape.clone();
        short.voltages.pop();
        assert!(short.decode(end).is_err());
        assert!(shape.decode(shape.times()[0] * 0.5).is_err());
    }

    #[test]
    fn edges_without_swing_or_crossing_fail() {
        let end = 100e-9;
        let (time, share) = sampled(|t| synthetic(t, 2e-9, 0.8, 0.0, false), end);
        assert!(Shape::encode(&time, &share, 0.5, 0.5).is_err());
        let flat = vec![0.2; time.len()];
        let error = Shape::encode(&time, &flat, 0.0, 1.0).unwrap_err();
        assert!(error.to_string().contains("never crosses"), "{error}");
        assert!(Shape::encode(&time[1..], &share[1..], 0.0, 1.0).is_err());
        assert!(Shape::encode(&time, &share[1..], 0.0, 1.0).is_err());
        let mut garbled = share.clone();
        garbled[10] = f64::INFINITY;
        assert!(Shape::encode(&time, &garbled, 0.0, 1.0).is_err());
    }

    #[test]
    fn rebuilt_rows_follow_each_other_in_six_digits() {
        let end = 160e-9;
        let (time, share) = sampled(|t| synthetic(t, 2e-9, 0.8, 0.0, false), end);
        let shape = Shape::encode(&time, &share, 0.0, 1.0).unwrap();
        let edge = shape.decode(end).unwrap();
        assert_eq!(edge[0].0, 0.0);
        assert_eq!(edge[edge.len() - 1].0, end);
        let written: Vec<f64> = edge.iter().map(|(t, _)| round_digits(*t)).collect();
        assert!(written.windows(2).all(|pair| pair[1] > pair[0]));

        // A sample just short of the end does not take the end's row
        let offset = offsets()[EARLY + FINE + 20];
        let near = Shape {
            align: (end * (1.0 - 0.5 * SPACING)).ln() - offset,
            ..shape.clone()
        };
        let edge = near.decode(end).unwrap();
        assert_eq!(edge[edge.len() - 1].0, end);
        let written: Vec<f64> = edge.iter().map(|(t, _)| round_digits(*t)).collect();
        assert!(written.windows(2).all(|pair| pair[1] > pair[0]));

        // Past the last sample the edge holds its value
        let times = shape.times();
        let far = times[times.len() - 1] * 2.0;
        let edge = shape.decode(far).unwrap();
        assert_eq!(
            edge[edge.len() - 1].1,
            shape.voltages[shape.voltages.len() - 1]
        );
    }
}
