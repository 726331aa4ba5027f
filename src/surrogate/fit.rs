// Table basis and a Gaussian process over VDDIO and temperature

use anyhow::{Context, Result, bail, ensure};
use nalgebra::{DMatrix, DVector};

/// Length scales tried for each input, in the normalised units of x.
pub const LENGTH_SCALES: [f64; 8] = [0.1, 0.15, 0.25, 0.4, 0.6, 1.0, 1.6, 2.5];

/// Jitter added to the diagonal of the correlation matrix, as a fraction of s2.
pub const NUGGET: f64 = 1e-10;

/// Two inputs nearer than this are the same point.
pub const MIN_SEPARATION: f64 = 1e-9;

/// A term of the mean's trend, a function of the normalised (v, t).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Term {
    One,
    V,
    T,
    VT,
    V2,
    T2,
}

impl Term {
    fn value(self, x: [f64; 2]) -> f64 {
        let [v, t] = x;
        match self {
            Term::One => 1.0,
            Term::V => v,
            Term::T => t,
            Term::VT => v * t,
            Term::V2 => v * v,
            Term::T2 => t * t,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Term::One => "1",
            Term::V => "v",
            Term::T => "t",
            Term::VT => "v t",
            Term::V2 => "v^2",
            Term::T2 => "t^2",
        }
    }
}

/// The terms in the order that `mean_terms` takes them.
pub const TERM_ORDER: [Term; 6] = [Term::One, Term::V, Term::T, Term::VT, Term::V2, Term::T2];

/// The trend's columns: a fit holds its terms in this order, so a fit with
/// all six has the quadratic mean [1, v, t, v^2, v t, t^2].
pub const COLUMN_ORDER: [Term; 6] = [Term::One, Term::V, Term::T, Term::V2, Term::VT, Term::T2];

/// Fewest points of a fit: the mean's one term {1} with one point left out
/// still leaves s2 a degree of freedom.
pub const MIN_POINTS: usize = 3;

/// A design whose smallest singular value is below this fraction of its
/// largest is rank-deficient: the square root of the pivot floor, which the
/// fit applies to the design's square.
const RANK_FLOOR: f64 = 1e-6;

/// Rounding can carry an exactly singular matrix through Cholesky with a tiny
/// positive pivot, so a factor whose smallest squared pivot is below this
/// fraction of the largest diagonal entry counts as singular. The nugget keeps
/// every correlation matrix well above it.
const PIVOT_FLOOR: f64 = 1e-12;

/// Bounds the implicit-shift sweeps of the SVD per singular value, so a stack
/// that does not converge fails instead of hanging.
const SVD_SWEEPS: usize = 100;

/// Mean and orthonormal components of a stack of tables.
#[derive(Debug, Clone, PartialEq)]
pub struct Basis {
    pub mean: Vec<f64>,
    pub components: Vec<Vec<f64>>,
}

impl Basis {
    fn check_shape(&self) -> Result<()> {
        ensure!(!self.components.is_empty(), "the basis has no components");
        for (index, component) in self.components.iter().enumerate() {
            ensure!(
                component.len() == self.mean.len(),
                "component {index} has {} values where the mean has {}",
                component.len(),
                self.mean.len()
            );
        }
        Ok(())
    }

    /// Coefficients of `y` on each component, after removing the mean.
    pub fn project(&self, y: &[f64]) -> Result<Vec<f64>> {
        self.check_shape()?;
        ensure!(
            y.len() == self.mean.len(),
            "a table of {} values does not fit a basis of {}",
            y.len(),
            self.mean.len()
        );
        ensure!(
            y.iter().all(|value| value.is_finite()),
            "the table holds a value that is not finite"
        );

        let coefficients = self
            .components
            .iter()
            .map(|component| {
                component
                    .iter()
                    .zip(y.iter().zip(&self.mean))
                    .map(|(c, (value, mean))| c * (value - mean))
                    .sum()
            })
            .collect();
        Ok(coefficients)
    }

    /// The table with the given coefficient on each component.
    pub fn reconstruct(&self, coefficients: &[f64]) -> Result<Vec<f64>> {
        self.check_shape()?;
        ensure!(
            coefficients.len() == self.components.len(),
            "{} coefficients for {} components",
            coefficients.len(),
            self.components.len()
        );
        ensure!(
            coefficients.iter().all(|value| value.is_finite()),
            "a coefficient is not finite"
        );

        let mut table = self.mean.clone();
        for (component, &coefficient) in self.components.iter().zip(coefficients) {
            for (value, c) in table.iter_mut().zip(component) {
                *value += coefficient * c;
            }
        }
        Ok(table)
    }
}

/// The fewest leading SVD components of the centred `tables` for which
/// `accept(index, reconstruction)` holds for every training table. Directions
/// with singular values at rounding level are never offered, as they carry
/// no information about the stack.
pub fn basis(tables: &[Vec<f64>], accept: impl Fn(usize, &[f64]) -> bool) -> Result<Basis> {
    ensure!(
        tables.len() >= 2,
        "a basis needs at least two tables, got {}",
        tables.len()
    );
    let count = tables.len();
    let points = tables[0].len();
    ensure!(points > 0, "the tables are empty");
    for (index, table) in tables.iter().enumerate() {
        ensure!(
            table.len() == points,
            "table {index} has {} values where table 0 has {points}",
            table.len()
        );
        ensure!(
            table.iter().all(|value| value.is_finite()),
            "table {index} holds a value that is not finite"
        );
        if let Some(earlier) = tables[..index].iter().position(|other| other == table) {
            bail!("tables {earlier} and {index} are identical");
        }
    }

    // Centre and decompose
    let mean: Vec<f64> = (0..points)
        .map(|row| tables.iter().map(|table| table[row]).sum::<f64>() / count as f64)
        .collect();
    let centred = DMatrix::from_fn(points, count, |row, column| tables[column][row] - mean[row]);
    let svd = centred
        .clone()
        .try_svd(true, false, f64::EPSILON, SVD_SWEEPS * points.min(count))
        .context("the SVD of the table stack did not converge")?;
    let u = svd.u.context("the SVD returned no left singular vectors")?;
    let largest = svd.singular_values.max();
    let threshold = largest * points.max(count) as f64 * f64::EPSILON;
    let rank = svd
        .singular_values
        .iter()
        .take_while(|&&value| value > threshold)
        .count();
    ensure!(rank >= 1, "the tables do not vary");

    // Grow the rank until every table passes
    let coefficients = u.columns(0, rank).transpose() * &centred;
    let mut reconstructions = vec![mean.clone(); count];
    let mut kept = 0;
    loop {
        let component = u.column(kept);
        for (index, reconstruction) in reconstructions.iter_mut().enumerate() {
            let coefficient = coefficients[(kept, index)];
            for (value, c) in reconstruction.iter_mut().zip(component.iter()) {
                *value += coefficient * c;
            }
        }
        kept += 1;

        let rejected = (0..count).find(|&index| !accept(index, &reconstructions[index]));
        match rejected {
            None => {
                let components = (0..kept)
                    .map(|column| u.column(column).iter().copied().collect())
                    .collect();
                return Ok(Basis { mean, components });
            }
            Some(index) if kept == rank => {
                bail!("table {index} is not accepted even with all {rank} components")
            }
            Some(_) => {}
        }
    }
}

/// Gaussian process over x = (v, t) with a quadratic mean fitted by
/// generalised least squares and a squared-exponential correlation. Matrices
/// are kept whitened by the Cholesky factor L of R, which keeps the mean and
/// variance accurate when long length scales leave R badly conditioned.
#[derive(Debug, Clone)]
pub struct Gp {
    inputs: Vec<[f64; 2]>,
    // the mean's terms, in COLUMN_ORDER
    terms: Vec<Term>,
    lengths: [f64; 2],
    s2: f64,
    beta: DVector<f64>,
    // L with R = L L'
    correlation_factor: DMatrix<f64>,
    // L^-1 H
    whitened_trend: DMatrix<f64>,
    // L^-1 (y - H beta)
    whitened_residual: DVector<f64>,
    // lower factor of H' R^-1 H
    information_factor: DMatrix<f64>,
    log_likelihood: f64,
    // Mean squared standardised leave-one-out error; the variance is scaled
    // by it where it exceeds 1
    calibration: f64,
}

/// The trend of `terms` at each of `inputs`, a row each.
fn design(inputs: &[[f64; 2]], terms: &[Term]) -> DMatrix<f64> {
    DMatrix::from_fn(inputs.len(), terms.len(), |i, term| {
        terms[term].value(inputs[i])
    })
}

/// Inputs that a fit can take: at least `MIN_POINTS`, each finite and none
/// within `MIN_SEPARATION` of another.
fn check_inputs(inputs: &[[f64; 2]]) -> Result<()> {
    ensure!(
        inputs.len() >= MIN_POINTS,
        "a fit needs at least {MIN_POINTS} points, got {}",
        inputs.len()
    );
    for (index, input) in inputs.iter().enumerate() {
        ensure!(
            input.iter().all(|value| value.is_finite()),
            "input {index} is not finite: {input:?}"
        );
    }
    for (second, b) in inputs.iter().enumerate() {
        for (first, a) in inputs[..second].iter().enumerate() {
            let distance = (a[0] - b[0]).hypot(a[1] - b[1]);
            ensure!(
                distance >= MIN_SEPARATION,
                "inputs {first} and {second} are {distance:e} apart, closer than {MIN_SEPARATION:e}"
            );
        }
    }
    Ok(())
}

/// Whether `matrix` has full column rank, its smallest singular value at
/// least `RANK_FLOOR` of its largest.
fn full_rank(matrix: DMatrix<f64>) -> bool {
    let columns = matrix.ncols();
    if matrix.nrows() < columns {
        return false;
    }
    let sweeps = SVD_SWEEPS * columns.max(1);
    let Some(svd) = matrix.try_svd(false, false, f64::EPSILON, sweeps) else {
        return false;
    };
    let values = &svd.singular_values;
    let largest = values.max();
    largest > 0.0 && values.min() >= RANK_FLOOR * largest
}

/// The mean's terms for a fit at `points`: the most terms of `TERM_ORDER`
/// (1, v, t, v t, v^2, t^2) whose design stays full rank with any one point
/// left out, each such fit keeping a degree of freedom for s2 (n - 1 >=
/// terms + 1). They are returned in `COLUMN_ORDER`. Five points, the corners
/// and the centre of a range, give {1, v, t}; a 3 x 3 grid gives all six.
/// Fewer than `MIN_POINTS` points, a point that is not finite or two points
/// closer than `MIN_SEPARATION` fail, as does a set on which even {1} fails.
pub fn mean_terms(points: &[[f64; 2]]) -> Result<Vec<Term>> {
    check_inputs(points)?;
    let n = points.len();
    let most = TERM_ORDER.len().min(n - 2);
    let mut count = 0;
    while count < most {
        let terms = &TERM_ORDER[..count + 1];
        let every_left_out = (0..n).all(|left| {
            let rest: Vec<[f64; 2]> = (0..n).filter(|&k| k != left).map(|k| points[k]).collect();
            full_rank(design(&rest, terms))
        });
        if !every_left_out {
            break;
        }
        count += 1;
    }
    ensure!(
        count > 0,
        "no mean term stays full rank on {n} points with one left out"
    );
    let chosen = &TERM_ORDER[..count];
    Ok(COLUMN_ORDER
        .into_iter()
        .filter(|term| chosen.contains(term))
        .collect())
}

fn correlation(a: [f64; 2], b: [f64; 2], lengths: [f64; 2]) -> f64 {
    let dv = (a[0] - b[0]) / lengths[0];
    let dt = (a[1] - b[1]) / lengths[1];
    (-0.5 * (dv * dv + dt * dt)).exp()
}

/// Lower Cholesky factor of `matrix`, or None when it is singular.
fn factor(matrix: DMatrix<f64>) -> Option<DMatrix<f64>> {
    let largest = matrix.diagonal().max();
    let lower = matrix.cholesky()?.l();
    let smallest_pivot = lower.diagonal().min();
    let usable = largest > 0.0 && smallest_pivot * smallest_pivot >= PIVOT_FLOOR * largest;
    usable.then_some(lower)
}

/// Index of the greatest score, the earlier one on a tie. None marks a grid
/// point that could not be fitted.
fn best_index(scores: &[Option<f64>]) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, score) in scores.iter().enumerate() {
        let Some(score) = *score else { continue };
        if best.is_none_or(|(_, incumbent)| score > incumbent) {
            best = Some((index, score));
        }
    }
    best.map(|(index, _)| index)
}

fn fit_at(
    inputs: &[[f64; 2]],
    outputs: &DVector<f64>,
    terms: &[Term],
    lengths: [f64; 2],
) -> Option<Gp> {
    let n = inputs.len();
    if n <= terms.len() {
        return None;
    }
    let freedom = (n - terms.len()) as f64;

    // Correlation and its factor
    let r = DMatrix::from_fn(n, n, |i, j| {
        let jitter = if i == j { NUGGET } else { 0.0 };
        correlation(inputs[i], inputs[j], lengths) + jitter
    });
    let correlation_factor = factor(r)?;

    // Generalised least squares for the mean
    let h = design(inputs, terms);
    let whitened_trend = correlation_factor.solve_lower_triangular(&h)?;
    let whitened_outputs = correlation_factor.solve_lower_triangular(outputs)?;
    let information_factor = factor(whitened_trend.transpose() * &whitened_trend)?;
    let projected = whitened_trend.transpose() * &whitened_outputs;
    let half = information_factor.solve_lower_triangular(&projected)?;
    let beta = information_factor.tr_solve_lower_triangular(&half)?;
    let whitened_residual = &whitened_outputs - &whitened_trend * &beta;

    // Floor s2 at the outputs' rounding level, so data that the quadratic
    // fits exactly still gives a finite log s2.
    let scale = outputs.amax();
    let floor = (f64::EPSILON * scale).powi(2).max(f64::MIN_POSITIVE);
    let s2 = (whitened_residual.norm_squared() / freedom).max(floor);
    let log_det_r: f64 = correlation_factor
        .diagonal()
        .iter()
        .map(|p| 2.0 * p.ln())
        .sum();
    let log_det_information: f64 = information_factor
        .diagonal()
        .iter()
        .map(|p| 2.0 * p.ln())
        .sum();
    let log_likelihood = -0.5 * freedom * s2.ln() - 0.5 * log_det_r - 0.5 * log_det_information;
    if !log_likelihood.is_finite() || !beta.iter().all(|value| value.is_finite()) {
        return None;
    }

    Some(Gp {
        inputs: inputs.to_vec(),
        terms: terms.to_vec(),
        lengths,
        s2,
        beta,
        correlation_factor,
        whitened_trend,
        whitened_residual,
        information_factor,
        log_likelihood,
        calibration: 1.0,
    })
}

/// Fits a process to `outputs` at `inputs`, with the mean's terms from
/// `mean_terms`, choosing the length scales from `LENGTH_SCALES` by
/// restricted likelihood.
pub fn fit_gp(inputs: &[[f64; 2]], outputs: &[f64]) -> Result<Gp> {
    ensure!(
        inputs.len() == outputs.len(),
        "{} inputs but {} outputs",
        inputs.len(),
        outputs.len()
    );
    for (index, output) in outputs.iter().enumerate() {
        ensure!(output.is_finite(), "output {index} is not finite: {output}");
    }
    let terms = mean_terms(inputs)?;

    // Search the length-scale grid
    let outputs = DVector::from_column_slice(outputs);
    let mut candidates: Vec<Option<Gp>> = Vec::with_capacity(LENGTH_SCALES.len().pow(2));
    for &lv in &LENGTH_SCALES {
        for &lt in &LENGTH_SCALES {
            candidates.push(fit_at(inputs, &outputs, &terms, [lv, lt]));
        }
    }
    let scores: Vec<Option<f64>> = candidates
        .iter()
        .map(|candidate| candidate.as_ref().map(|gp| gp.log_likelihood))
        .collect();
    let Some(best) = best_index(&scores) else {
        bail!("the mean design or correlation matrix is singular at every length scale")
    };
    let mut gp = candidates
        .swap_remove(best)
        .expect("best_index picks a fitted grid point");
    gp.calibration = leave_one_out(inputs, &outputs, &terms, gp.lengths);
    Ok(gp)
}

/// Mean squared standardised error of leave-one-out predictions at the
/// chosen terms and length scales: each point predicted by the process
/// refitted without it, its error squared over that fit's variance. A fit
/// that cannot be made without some point, or leaves s2 no degree of
/// freedom, gives infinity; `mean_terms` chooses terms for which each can
/// be made.
fn leave_one_out(
    inputs: &[[f64; 2]],
    outputs: &DVector<f64>,
    terms: &[Term],
    lengths: [f64; 2],
) -> f64 {
    let n = inputs.len();
    if n < terms.len() + 2 {
        return f64::INFINITY;
    }
    let mut total = 0.0;
    for left in 0..n {
        let kept: Vec<usize> = (0..n).filter(|&k| k != left).collect();
        let rest: Vec<[f64; 2]> = kept.iter().map(|&k| inputs[k]).collect();
        let values = DVector::from_iterator(n - 1, kept.iter().map(|&k| outputs[k]));
        let Some(gp) = fit_at(&rest, &values, terms, lengths) else {
            return f64::INFINITY;
        };
        let (mean, variance) = gp.predict_uncalibrated(inputs[left]);
        let error = outputs[left] - mean;
        if variance > 0.0 {
            total += error * error / variance;
        } else if error != 0.0 {
            return f64::INFINITY;
        }
    }
    total / n as f64
}

impl Gp {
    /// Mean and variance at `x`. The variance includes the uncertainty of the
    /// mean coefficients, is floored at zero and is scaled up by the
    /// leave-one-out calibration where that exceeds 1; a fit whose
    /// leave-one-out could not be made has infinite variance. A non-finite
    /// `x` gives NaN.
    pub fn predict(&self, x: [f64; 2]) -> (f64, f64) {
        let (mean, variance) = self.predict_uncalibrated(x);
        if self.calibration.is_infinite() {
            return (mean, f64::INFINITY);
        }
        (mean, variance * self.calibration.max(1.0))
    }

    /// Mean squared standardised leave-one-out error of the fit.
    pub fn calibration(&self) -> f64 {
        self.calibration
    }

    fn predict_uncalibrated(&self, x: [f64; 2]) -> (f64, f64) {
        let r = DVector::from_iterator(
            self.inputs.len(),
            self.inputs
                .iter()
                .map(|&input| correlation(x, input, self.lengths)),
        );
        let w = self.correlation_factor.solve_lower_triangular_unchecked(&r);
        let h = DVector::from_iterator(
            self.terms.len(),
            self.terms.iter().map(|term| term.value(x)),
        );
        let mean = h.dot(&self.beta) + w.dot(&self.whitened_residual);

        let u = h - self.whitened_trend.transpose() * &w;
        let z = self.information_factor.solve_lower_triangular_unchecked(&u);
        let variance = self.s2 * (1.0 - w.norm_squared() + z.norm_squared());
        (mean, variance.max(0.0))
    }

    /// Chosen length scales for v and t.
    pub fn length_scales(&self) -> [f64; 2] {
        self.lengths
    }

    /// The mean's terms, in `COLUMN_ORDER`.
    pub fn terms(&self) -> &[Term] {
        &self.terms
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::surrogate::halton;

    fn grid(steps: usize) -> Vec<[f64; 2]> {
        let spacing = 1.0 / (steps - 1) as f64;
        let mut points = Vec::new();
        for i in 0..steps {
            for j in 0..steps {
                points.push([i as f64 * spacing, j as f64 * spacing]);
            }
        }
        points
    }

    fn sample(inputs: &[[f64; 2]], f: impl Fn(f64, f64) -> f64) -> Vec<f64> {
        inputs.iter().map(|&[v, t]| f(v, t)).collect()
    }

    fn quadratic(v: f64, t: f64) -> f64 {
        3.0 - 1.5 * v + 0.7 * t + 2.2 * v * v - 0.9 * v * t + 1.3 * t * t
    }

    fn smooth(v: f64, t: f64) -> f64 {
        (3.0 * v).sin() * t.exp()
    }

    fn smooth_inputs() -> Vec<[f64; 2]> {
        let mut inputs = grid(3);
        inputs.extend([[0.25, 0.25], [0.75, 0.75], [0.25, 0.75], [0.75, 0.25]]);
        inputs
    }

    // Deterministic noise in [-1, 1]
    fn noise(seed: usize) -> f64 {
        let mut state = (seed as u64 + 1).wrapping_mul(0x9e37_79b9_7f4a_7c15);
        state ^= state >> 31;
        state = state.wrapping_mul(0xbf58_476d_1ce4_e5b9);
        state ^= state >> 29;
        (state >> 11) as f64 / (1u64 << 52) as f64 - 1.0
    }

    #[test]
    fn quadratic_is_exact() {
        let inputs = grid(4);
        let gp = fit_gp(&inputs, &sample(&inputs, quadratic)).unwrap();
        for x in [[0.13, 0.71], [0.52, 0.38], [0.91, 0.07], [0.44, 0.96]] {
            let (mean, variance) = gp.predict(x);
            let expected = quadratic(x[0], x[1]);
            assert!(
                ((mean - expected) / expected).abs() < 1e-9,
                "{x:?}: {mean} vs {expected}"
            );
            assert!(variance < 1e-20, "{x:?}: variance {variance}");
        }
    }

    #[test]
    fn interpolates_training_points() {
        let inputs = smooth_inputs();
        let outputs = sample(&inputs, smooth);
        let gp = fit_gp(&inputs, &outputs).unwrap();
        for (&x, &y) in inputs.iter().zip(&outputs) {
            let (mean, variance) = gp.predict(x);
            assert!((mean - y).abs() < 1e-6, "{x:?}: {mean} vs {y}");
            assert!(variance < 1e-8 * gp.s2, "{x:?}: variance {variance}");
        }

        let mut largest_inside: f64 = 0.0;
        for x in [
            [0.125, 0.125],
            [0.375, 0.625],
            [0.5, 0.25],
            [0.875, 0.5],
            [0.1, 0.9],
        ] {
            let (_, variance) = gp.predict(x);
            assert!(variance > 1e-6 * gp.s2, "{x:?}: variance {variance}");
            largest_inside = largest_inside.max(variance);
        }
        let mut previous = gp.predict([1.0, 1.0]).1;
        for step in [1.2, 1.4, 1.7] {
            let (_, variance) = gp.predict([step, step]);
            assert!(variance > largest_inside, "{step}: variance {variance}");
            assert!(variance > previous, "{step}: variance {variance}");
            previous = variance;
        }
    }

    #[test]
    fn smooth_function_within_three_sd() {
        let inputs = smooth_inputs();
        let gp = fit_gp(&inputs, &sample(&inputs, smooth)).unwrap();
        let mut worst: f64 = 0.0;
        for x in [
            [0.1, 0.4],
            [0.4, 0.1],
            [0.6, 0.6],
            [0.9, 0.3],
            [0.35, 0.85],
            [0.65, 0.95],
        ] {
            let (mean, variance) = gp.predict(x);
            let ratio = (mean - smooth(x[0], x[1])).abs() / variance.sqrt();
            worst = worst.max(ratio);
        }
        assert!(worst < 3.0, "largest |error| / sd {worst}");
    }

    #[test]
    fn calibration_widens_an_overconfident_fit_only() {
        // A step that no length scale on the grid follows: leave-one-out
        // misses by many standard deviations, and the variance grows by the
        // calibration
        let inputs = grid(4);
        let step = |v: f64, t: f64| if v + 0.3 * t > 0.55 { 1.0 } else { 0.0 };
        let gp = fit_gp(&inputs, &sample(&inputs, step)).unwrap();
        assert!(gp.calibration() > 1.0, "{}", gp.calibration());
        let x = [0.45, 0.2];
        let (_, raw) = gp.predict_uncalibrated(x);
        let (_, widened) = gp.predict(x);
        assert!((widened - raw * gp.calibration()).abs() <= 1e-12 * widened);

        // a smooth function that the fit follows keeps its variance, whatever
        // its leave-one-out gives below 1
        let smooth_gp = fit_gp(&smooth_inputs(), &sample(&smooth_inputs(), smooth)).unwrap();
        let (_, raw) = smooth_gp.predict_uncalibrated(x);
        let (_, kept) = smooth_gp.predict(x);
        if smooth_gp.calibration() <= 1.0 {
            assert_eq!(kept, raw);
        } else {
            assert!(kept > raw);
        }
    }

    #[test]
    fn calibration_scales_only_past_one() {
        let inputs = grid(4);
        let mut gp = fit_gp(&inputs, &sample(&inputs, smooth)).unwrap();
        let x = [0.45, 0.2];
        let (_, raw) = gp.predict_uncalibrated(x);
        gp.calibration = 1.0;
        assert_eq!(gp.predict(x).1, raw);
        gp.calibration = 1.0 - 1e-9;
        assert_eq!(gp.predict(x).1, raw);
        gp.calibration = 1.0 + 1e-6;
        assert!(gp.predict(x).1 > raw);
        assert!((gp.predict(x).1 - raw * (1.0 + 1e-6)).abs() <= 1e-12 * raw);
    }

    #[test]
    fn leave_one_out_that_cannot_be_made_is_infinite() {
        // All six terms on seven points leave s2 no freedom with one left out
        let inputs = &grid(3)[..7];
        let outputs = DVector::from_vec(sample(inputs, quadratic));
        let lengths = [0.4, 0.4];
        assert!(leave_one_out(inputs, &outputs, &COLUMN_ORDER, lengths).is_infinite());
        // the rule takes four there, as v^2 is lost without the one point
        // at v = 1, and with them each can be made
        let gp = fit_gp(inputs, outputs.as_slice()).unwrap();
        assert_eq!(gp.terms(), [Term::One, Term::V, Term::T, Term::VT]);
        assert!(gp.calibration().is_finite());

        // All six on a set that loses t^2 without its one point off two
        // temperatures: that fit is singular
        let inputs = two_temperatures_and_one();
        let outputs = DVector::from_vec(sample(&inputs, quadratic));
        assert!(leave_one_out(&inputs, &outputs, &COLUMN_ORDER, lengths).is_infinite());
        let gp = fit_gp(&inputs, outputs.as_slice()).unwrap();
        assert_eq!(gp.terms().len(), 5);
        assert!(gp.calibration().is_finite());
        assert!(gp.predict([0.3, 0.7]).1.is_finite());
    }

    fn halton_points(count: usize) -> Vec<[f64; 2]> {
        (1..=count)
            .map(|index| [halton(index, 2), halton(index, 3)])
            .collect()
    }

    /// Nine points: four supplies at each of two temperatures and the
    /// centre, so without the centre t^2 equals t on every point.
    fn two_temperatures_and_one() -> Vec<[f64; 2]> {
        let mut points: Vec<[f64; 2]> = [0.0, 1.0]
            .iter()
            .flat_map(|&t| [0.0, 1.0 / 3.0, 2.0 / 3.0, 1.0].map(|v| [v, t]))
            .collect();
        points.push([0.5, 0.5]);
        points
    }

    #[test]
    fn terms_at_and_below_each_step_of_the_rule() {
        // Generic points: k + 2 of them give k terms, k + 1 give k - 1
        for k in 1..=TERM_ORDER.len() {
            let at = mean_terms(&halton_points(k + 2)).unwrap();
            let chosen = &TERM_ORDER[..k];
            assert_eq!(at.len(), k, "{} points: {at:?}", k + 2);
            assert!(at.iter().all(|term| chosen.contains(term)), "{at:?}");
            let below = mean_terms(&halton_points(k + 1));
            if k == 1 {
                assert!(below.is_err(), "{below:?}");
            } else {
                let below = below.unwrap();
                assert_eq!(below.len(), k - 1, "{} points: {below:?}", k + 1);
                assert!(below.iter().all(|term| chosen[..k - 1].contains(term)));
            }
        }
        // No more than six, however many points
        assert_eq!(mean_terms(&halton_points(30)).unwrap(), COLUMN_ORDER);

        // The chosen subset keeps the trend's column order
        use Term::*;
        assert_eq!(mean_terms(&halton_points(6)).unwrap(), [One, V, T, VT]);
        assert_eq!(mean_terms(&halton_points(7)).unwrap(), [One, V, T, V2, VT]);
    }

    #[test]
    fn terms_of_the_first_rounds() {
        use Term::*;
        let corners_and_centre = [[0.0, 0.0], [1.0, 0.0], [0.0, 1.0], [1.0, 1.0], [0.5, 0.5]];
        assert_eq!(mean_terms(&corners_and_centre).unwrap(), [One, V, T]);
        // the four corners alone lose t with a corner left out
        assert_eq!(mean_terms(&corners_and_centre[..4]).unwrap(), [One, V]);
        assert_eq!(mean_terms(&grid(3)).unwrap(), [One, V, T, V2, VT, T2]);
        assert_eq!(mean_terms(&grid(3)).unwrap(), COLUMN_ORDER);
    }

    #[test]
    fn terms_lost_with_one_point_left_out() {
        let points = two_temperatures_and_one();
        // the whole set holds all six
        assert!(full_rank(design(&points, &COLUMN_ORDER)));
        assert!(!full_rank(design(&points[..8], &COLUMN_ORDER)));
        assert_eq!(
            mean_terms(&points).unwrap(),
            [Term::One, Term::V, Term::T, Term::V2, Term::VT]
        );
    }

    #[test]
    fn garbled_points_fail_the_rule() {
        let points = halton_points(9);
        assert!(mean_terms(&points).is_ok());
        for garble in 0..5 {
            let mut bad = points.clone();
            match garble {
                0 => bad[4][0] = f64::NAN,
                1 => bad[2][1] = f64::INFINITY,
                2 => bad[7] = bad[3],
                3 => bad[5] = [bad[1][0] + 0.5 * MIN_SEPARATION, bad[1][1]],
                _ => bad.truncate(2),
            }
            assert!(mean_terms(&bad).is_err(), "{garble}: {bad:?}");
        }
    }

    #[test]
    fn plane_on_corners_and_centre_is_exact() {
        let inputs = [[0.0, 0.0], [1.0, 0.0], [0.0, 1.0], [1.0, 1.0], [0.5, 0.5]];
        let plane = |v: f64, t: f64| 3.0 - 1.5 * v + 0.7 * t;
        let gp = fit_gp(&inputs, &sample(&inputs, plane)).unwrap();
        assert_eq!(gp.terms(), [Term::One, Term::V, Term::T]);
        assert!(gp.calibration().is_finite(), "{}", gp.calibration());
        for x in [[0.13, 0.71], [0.52, 0.38], [0.91, 0.07], [0.25, 0.75]] {
            let (mean, variance) = gp.predict(x);
            let expected = plane(x[0], x[1]);
            assert!(
                ((mean - expected) / expected).abs() < 1e-12,
                "{x:?}: {mean} vs {expected}"
            );
            assert!(variance < 1e-20, "{x:?}: variance {variance}");
        }
    }

    #[test]
    fn length_scales_follow_the_fast_input() {
        let inputs = grid(6);
        let fast_in_t = |v: f64, t: f64| (7.0 * t).sin() + 0.3 * (1.2 * v).sin();
        let gp = fit_gp(&inputs, &sample(&inputs, fast_in_t)).unwrap();
        let [lv, lt] = gp.length_scales();
        assert!(lt < lv, "fast in t: lv {lv}, lt {lt}");

        let gp = fit_gp(&inputs, &sample(&inputs, |v, t| fast_in_t(t, v))).unwrap();
        let [lv, lt] = gp.length_scales();
        assert!(lv < lt, "fast in v: lv {lv}, lt {lt}");
    }

    #[test]
    fn greatest_score_earlier_on_tie() {
        assert_eq!(best_index(&[Some(1.0), Some(2.0)]), Some(1));
        assert_eq!(best_index(&[Some(2.0), Some(1.0)]), Some(0));
        assert_eq!(best_index(&[Some(-3.0), Some(-3.0)]), Some(0));
        assert_eq!(best_index(&[None, Some(-3.0), None]), Some(1));
        assert_eq!(best_index(&[None, None]), None);
    }

    #[test]
    fn garbled_inputs_fail() {
        let inputs = smooth_inputs();
        let outputs = sample(&inputs, smooth);

        let mut bad = inputs.clone();
        bad[3][1] = f64::NAN;
        assert!(fit_gp(&bad, &outputs).is_err());
        let mut bad = inputs.clone();
        bad[0][0] = f64::INFINITY;
        assert!(fit_gp(&bad, &outputs).is_err());
        let mut bad = outputs.clone();
        bad[5] = f64::NAN;
        assert!(fit_gp(&inputs, &bad).is_err());

        assert!(fit_gp(&inputs, &outputs[1..]).is_err());
        assert!(fit_gp(&inputs[1..], &outputs).is_err());

        assert!(fit_gp(&inputs[..2], &outputs[..2]).is_err());
        assert!(fit_gp(&inputs[..3], &outputs[..3]).is_ok());

        let mut bad = inputs.clone();
        bad[10] = bad[2];
        assert!(fit_gp(&bad, &outputs).is_err());
    }

    #[test]
    fn separation_limit() {
        let mut inputs = smooth_inputs();
        let last = inputs.len() - 1;
        let mut outputs = sample(&inputs, smooth);
        inputs.push([inputs[last][0] + 1.1 * MIN_SEPARATION, inputs[last][1]]);
        outputs.push(outputs[last]);
        assert!(fit_gp(&inputs, &outputs).is_ok());

        inputs[last + 1][0] = inputs[last][0] + 0.9 * MIN_SEPARATION;
        assert!(fit_gp(&inputs, &outputs).is_err());
    }

    #[test]
    fn collinear_inputs_keep_the_terms_they_hold() {
        // At one temperature t is lost, and at one supply v, and with it
        // every later term
        let along_v: Vec<[f64; 2]> = (0..9).map(|i| [i as f64 / 8.0, 0.3]).collect();
        assert_eq!(mean_terms(&along_v).unwrap(), [Term::One, Term::V]);
        let gp = fit_gp(&along_v, &sample(&along_v, smooth)).unwrap();
        assert_eq!(gp.terms(), [Term::One, Term::V]);
        let along_t: Vec<[f64; 2]> = along_v.iter().map(|&[v, t]| [t, v]).collect();
        assert_eq!(mean_terms(&along_t).unwrap(), [Term::One]);
    }

    fn shapes(points: usize) -> [Vec<f64>; 3] {
        let position = |row: usize| row as f64 / (points - 1) as f64;
        [
            (0..points).map(|row| 1.0 + position(row).powi(2)).collect(),
            (0..points).map(|row| (4.0 * position(row)).sin()).collect(),
            (0..points)
                .map(|row| (-3.0 * position(row)).exp())
                .collect(),
        ]
    }

    fn two_shape_tables(noise_size: f64) -> Vec<Vec<f64>> {
        let points = 200;
        let [offset, first, second] = shapes(points);
        (0..8)
            .map(|index| {
                let a = 0.5 + 0.3 * index as f64;
                let b = (1.7 * index as f64).cos();
                (0..points)
                    .map(|row| {
                        let seed = index * points + row;
                        offset[row] + a * first[row] + b * second[row] + noise_size * noise(seed)
                    })
                    .collect()
            })
            .collect()
    }

    fn within(tables: &[Vec<f64>], bound: f64) -> impl Fn(usize, &[f64]) -> bool {
        move |index, reconstruction| {
            tables[index]
                .iter()
                .zip(reconstruction)
                .all(|(value, rebuilt)| (value - rebuilt).abs() <= bound)
        }
    }

    fn worst_error(tables: &[Vec<f64>], basis: &Basis) -> f64 {
        let mut worst: f64 = 0.0;
        for table in tables {
            let rebuilt = basis.reconstruct(&basis.project(table).unwrap()).unwrap();
            for (value, rebuilt) in table.iter().zip(&rebuilt) {
                worst = worst.max((value - rebuilt).abs());
            }
        }
        worst
    }

    #[test]
    fn two_shapes_keep_two_components() {
        let tables = two_shape_tables(1e-6);
        let basis = basis(&tables, within(&tables, 1e-4)).unwrap();
        assert_eq!(basis.components.len(), 2);
        assert_eq!(basis.mean.len(), 200);
        for (i, a) in basis.components.iter().enumerate() {
            for (j, b) in basis.components.iter().enumerate() {
                let dot: f64 = a.iter().zip(b).map(|(x, y)| x * y).sum();
                let expected = if i == j { 1.0 } else { 0.0 };
                assert!((dot - expected).abs() < 1e-12);
            }
        }
    }

    #[test]
    fn acceptance_bound_just_past_one_component() {
        let tables = two_shape_tables(1e-6);
        let one = basis(&tables, |_, _| true).unwrap();
        assert_eq!(one.components.len(), 1);
        let error = worst_error(&tables, &one);

        let loose = basis(&tables, within(&tables, error * 1.001)).unwrap();
        assert_eq!(loose.components.len(), 1);
        let tight = basis(&tables, within(&tables, error * 0.999)).unwrap();
        assert_eq!(tight.components.len(), 2);
    }

    #[test]
    fn unreachable_acceptance_fails() {
        let tables = two_shape_tables(1e-6);
        let error = basis(&tables, |index, _| index != 5).unwrap_err();
        assert!(error.to_string().contains("table 5"), "{error}");
        assert!(basis(&tables, within(&tables, 0.0)).is_err());
    }

    #[test]
    fn project_then_reconstruct_in_span() {
        let tables = two_shape_tables(0.0);
        let basis = basis(&tables, within(&tables, 1e-9)).unwrap();
        assert_eq!(basis.components.len(), 2);

        let [offset, first, second] = shapes(200);
        let table: Vec<f64> = (0..200)
            .map(|row| offset[row] + 0.9 * first[row] - 0.4 * second[row])
            .collect();
        let rebuilt = basis.reconstruct(&basis.project(&table).unwrap()).unwrap();
        for (value, rebuilt) in table.iter().zip(&rebuilt) {
            assert!((value - rebuilt).abs() < 1e-12, "{value} vs {rebuilt}");
        }
    }

    #[test]
    fn garbled_tables_fail() {
        let tables = two_shape_tables(1e-6);
        let accept = |_: usize, _: &[f64]| true;
        assert!(basis(&[], accept).is_err());
        assert!(basis(&tables[..1], accept).is_err());
        assert!(basis(&tables[..2], accept).is_ok());
        assert!(basis(&[vec![], vec![]], accept).is_err());

        let mut bad = tables.clone();
        bad[3].pop();
        assert!(basis(&bad, accept).is_err());
        let mut bad = tables.clone();
        bad[2][40] = f64::NAN;
        assert!(basis(&bad, accept).is_err());
        let mut bad = tables.clone();
        bad[6] = bad[1].clone();
        assert!(basis(&bad, accept).is_err());

        let basis = basis(&tables, accept).unwrap();
        assert!(basis.project(&tables[0][1..]).is_err());
        let mut table = tables[0].clone();
        table[0] = f64::INFINITY;
        assert!(basis.project(&table).is_err());
        assert!(basis.reconstruct(&[1.0, 2.0]).is_err());
        assert!(basis.reconstruct(&[f64::NAN]).is_err());
        assert!(basis.reconstruct(&[]).is_err());
    }
}
