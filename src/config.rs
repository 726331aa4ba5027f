// Build request: supplies, temperatures, corners, modes and budgets

use crate::ibis::{MAX_IV_ROWS, MAX_WAVEFORM_ROWS};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

pub const DEFAULT_REQUEST: &str = include_str!("../configs/default.toml");

/// A supply and temperature that a deck visits.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vddio: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Request {
    pub name: String,
    pub kit: String,
    pub modes: Vec<String>,
    pub vddio: Condition,
    pub vccd: f64,
    pub temperature: Condition,
    #[serde(default)]
    pub workers: usize,
    pub sweep: Sweep,
    pub waveform: WaveformSettings,
    pub capacitance: CapacitanceSettings,
    pub surrogate: SurrogateSettings,
    pub ibis: IbisHeader,
}

/// Candidates and unseen points keep this normalised distance from one
/// another, and an unseen point from every training point.
pub const NEIGHBOURHOOD: f64 = 0.1;

/// The I-V surrogate at tt: its trained range, the sampler's counts and the
/// points that no fit may see.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SurrogateSettings {
    /// Lowest and highest VDDIO and temperature of the trained range
    pub vddio: [f64; 2],
    pub temperature: [f64; 2],
    /// Points of the first round
    pub first_round: FirstRound,
    /// Size of the fixed Halton set of candidate points
    pub candidates: usize,
    /// Points added in each round after the first
    pub per_round: usize,
    pub max_rounds: usize,
    pub max_points: usize,
    /// A round stops the sampling when every candidate scores below this
    pub stop_score: f64,
    /// Largest PAD step between ramp points of a training point, in volts
    pub ramp_step: f64,
    /// Points the models are written at for the unseen-points bench
    pub unseen: Vec<[f64; 2]>,
}

/// The first round's points over the surrogate's range.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
pub enum FirstRound {
    /// Each input at its two ends and its middle: nine points, on which the
    /// mean takes all six terms
    #[serde(rename = "3 x 3 grid")]
    Grid,
    /// The range's four corners and its centre: five points, on which the
    /// mean takes 1, v and t
    #[serde(rename = "corners and centre")]
    CornersAndCentre,
}

impl FirstRound {
    /// The round's points, normalised, temperature by temperature.
    pub fn points(self) -> Vec<[f64; 2]> {
        match self {
            FirstRound::Grid => [0.0, 0.5, 1.0]
                .iter()
                .flat_map(|&t| [0.0, 0.5, 1.0].map(|v| [v, t]))
                .collect(),
            FirstRound::CornersAndCentre => {
                vec![[0.0, 0.0], [1.0, 0.0], [0.5, 0.5], [0.0, 1.0], [1.0, 1.0]]
            }
        }
    }
}

impl SurrogateSettings {
    /// A point in the range's own units, each axis from 0 to 1.
    pub fn normalise(&self, vddio: f64, temp: f64) -> [f64; 2] {
        [
            (vddio - self.vddio[0]) / (self.vddio[1] - self.vddio[0]),
            (temp - self.temperature[0]) / (self.temperature[1] - self.temperature[0]),
        ]
    }

    /// The first round's points, normalised.
    pub fn first_points(&self) -> Vec<[f64; 2]> {
        self.first_round.points()
    }

    pub fn point(&self, x: [f64; 2]) -> Point {
        Point {
            vddio: self.vddio[0] + x[0] * (self.vddio[1] - self.vddio[0]),
            temp: self.temperature[0] + x[1] * (self.temperature[1] - self.temperature[0]),
        }
    }
}

/// A supply or temperature as [Voltage Range] and [Temperature Range] give
/// it. The min column of [Temperature Range] is the slow one, so for CMOS it
/// holds the highest temperature.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Condition {
    pub typ: f64,
    pub min: f64,
    pub max: f64,
}

impl Condition {
    pub fn values(&self) -> [f64; 3] {
        [self.typ, self.min, self.max]
    }

    /// The largest of the three, which sets the span of every I-V table.
    pub fn top(&self) -> f64 {
        self.typ.max(self.min).max(self.max)
    }
}

/// I-V sweep and table grid.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    /// Fewest points of a ramp from -VDDIO to 2 VDDIO, at least 4x the row limit.
    pub dense_points: usize,
    /// Ramp length in seconds; the largest time step is ramp_time / (dense_points - 1).
    pub ramp_time: f64,
    pub start_rows: usize,
    pub max_rows: usize,
    /// Interpolation tolerance: this share of the point, or of the table's full scale.
    pub tolerance_point: f64,
    pub tolerance_full_scale: f64,
}

/// Transients into the V-T fixtures.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct WaveformSettings {
    pub r_fixture: f64,
    /// First length of each edge's half of the window, in seconds.
    pub half_window: f64,
    /// Most times the window may double before an unsettled pad fails the run.
    pub doublings: usize,
    /// Settled: within this share of the fixture's DC swing of the DC level.
    pub settle: f64,
    /// OUT quiet time before the rising edge, and the edge's 0 to 100 % time.
    pub lead: f64,
    pub edge: f64,
    /// Largest time step and relative tolerance, from the step study.
    pub tmax: f64,
    pub reltol: f64,
    pub trtol: f64,
    pub start_rows: usize,
    pub max_rows: usize,
    /// Row tolerance: this share of the point, or of the fixture's DC swing.
    pub tolerance_point: f64,
    pub tolerance_full_scale: f64,
}

/// The small PAD step with the driver off that gives C_comp.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapacitanceSettings {
    /// Step size in volts, centred on VDDIO / 2, and its 0 to 100 % time.
    pub step: f64,
    pub edge: f64,
    /// Time after the step over which the charge is summed.
    pub window: f64,
    pub tmax: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct IbisHeader {
    pub file_rev: String,
    pub manufacturer: String,
}

/// One drive mode of the pad.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mode {
    pub name: &'static str,
    pub model: &'static str,
    pub dm: [u8; 3],
    pub slow: u8,
    pub model_type: &'static str,
}

pub const MODES: [Mode; 1] = [Mode {
    name: "strong_fast",
    model: "gpiov2_strong_fast",
    dm: [1, 1, 0],
    slow: 0,
    model_type: "3-state",
}];

pub fn mode(name: &str) -> Result<Mode> {
    MODES
        .iter()
        .find(|mode| mode.name == name)
        .copied()
        .with_context(|| format!("unknown mode {name}; built modes: {}", mode_names()))
}

fn mode_names() -> String {
    MODES
        .iter()
        .map(|mode| mode.name)
        .collect::<Vec<_>>()
        .join(", ")
}

impl Request {
    pub fn parse(text: &str) -> Result<Request> {
        let request: Request = toml::from_str(text)?;
        request.check()?;
        Ok(request)
    }

    pub fn load(path: Option<&Path>) -> Result<Request> {
        match path {
            None => Request::parse(DEFAULT_REQUEST).context("built-in default request"),
            Some(path) => {
                let text = std::fs::read_to_string(path)
                    .with_context(|| format!("cannot read request {}", path.display()))?;
                Request::parse(&text).with_context(|| format!("request {}", path.display()))
            }
        }
    }

    /// Every (VDDIO, T) that a corner's decks visit: the typ point first, then
    /// the min and the max supply at each of the three temperatures. A point
    /// that two columns share is run once.
    pub fn points(&self) -> Vec<Point> {
        let mut points = vec![Point {
            vddio: self.vddio.typ,
            temp: self.temperature.typ,
        }];
        for vddio in [self.vddio.min, self.vddio.max] {
            for temp in self.temperature.values() {
                let point = Point { vddio, temp };
                if !points.contains(&point) {
                    points.push(point);
                }
            }
        }
        points
    }

    fn check(&self) -> Result<()> {
        if self.modes.is_empty() {
            bail!("the request names no mode");
        }
        for name in &self.modes {
            mode(name)?;
        }
        let vddio = self.vddio;
        if !(vddio.values().iter().all(|&v| v > 0.0) && self.vccd > 0.0) {
            bail!(
                "supplies must be positive (vddio {} / {} / {}, vccd {})",
                vddio.typ,
                vddio.min,
                vddio.max,
                self.vccd
            );
        }
        if !(vddio.min <= vddio.typ && vddio.typ <= vddio.max) {
            bail!(
                "vddio needs min <= typ <= max, not {} / {} / {}",
                vddio.min,
                vddio.typ,
                vddio.max
            );
        }
        if let Some(value) = self
            .temperature
            .values()
            .into_iter()
            .find(|t| !(t.is_finite() && *t > -273.15))
        {
            bail!("temperature {value} C is not a temperature");
        }
        let sweep = &self.sweep;
        if sweep.max_rows > MAX_IV_ROWS || sweep.start_rows < 2 || sweep.start_rows > sweep.max_rows
        {
            bail!("need 2 <= start_rows <= max_rows <= {MAX_IV_ROWS}");
        }
        if sweep.dense_points < 4 * (sweep.max_rows - 1) + 1 {
            bail!(
                "dense_points must be at least 4x the row limit ({})",
                4 * (sweep.max_rows - 1) + 1
            );
        }
        if !(sweep.ramp_time > 0.0)
            || !(sweep.tolerance_point > 0.0)
            || !(sweep.tolerance_full_scale > 0.0)
        {
            bail!("ramp_time and tolerances must be positive");
        }

        let wave = &self.waveform;
        if wave.max_rows > MAX_WAVEFORM_ROWS
            || wave.start_rows < 2
            || wave.start_rows > wave.max_rows
        {
            bail!("waveform rows need 2 <= start_rows <= max_rows <= {MAX_WAVEFORM_ROWS}");
        }
        let positive = [
            ("r_fixture", wave.r_fixture),
            ("half_window", wave.half_window),
            ("settle", wave.settle),
            ("lead", wave.lead),
            ("edge", wave.edge),
            ("tmax", wave.tmax),
            ("reltol", wave.reltol),
            ("trtol", wave.trtol),
            ("waveform tolerance_point", wave.tolerance_point),
            ("waveform tolerance_full_scale", wave.tolerance_full_scale),
            ("capacitance step", self.capacitance.step),
            ("capacitance edge", self.capacitance.edge),
            ("capacitance window", self.capacitance.window),
            ("capacitance tmax", self.capacitance.tmax),
        ];
        if let Some((name, value)) = positive.iter().find(|(_, value)| !(*value > 0.0)) {
            bail!("{name} must be positive, not {value}");
        }
        if wave.edge >= wave.half_window {
            bail!("the OUT edge must be shorter than half the window");
        }

        let surrogate = &self.surrogate;
        let [low, high] = surrogate.vddio;
        if !(low > 0.0 && high > low) || !(surrogate.temperature[1] > surrogate.temperature[0]) {
            bail!("the surrogate's ranges must rise, and its VDDIO be positive");
        }
        let first = surrogate.first_points();
        if surrogate.candidates == 0
            || surrogate.max_points < first.len()
            || !(surrogate.stop_score > 0.0)
        {
            bail!(
                "the surrogate needs candidates, at least the first round's {} points and a positive stop score",
                first.len()
            );
        }
        if !(surrogate.ramp_step > 0.0) {
            bail!(
                "the surrogate's ramp step must be positive, not {}",
                surrogate.ramp_step
            );
        }
        for &[vddio, temp] in &surrogate.unseen {
            let x = surrogate.normalise(vddio, temp);
            if !x.iter().all(|value| (0.0..=1.0).contains(value)) {
                bail!("unseen point {vddio} V, {temp} C lies outside the trained range");
            }
            if let Some(grid) = first
                .iter()
                .copied()
                .find(|grid| (grid[0] - x[0]).hypot(grid[1] - x[1]) < NEIGHBOURHOOD)
            {
                let near = surrogate.point(grid);
                bail!(
                    "unseen point {vddio} V, {temp} C lies within {NEIGHBOURHOOD} of the range from the first round's point {} V, {} C",
                    near.vddio,
                    near.temp
                );
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn default_request_parses() {
        let request = Request::parse(DEFAULT_REQUEST).unwrap();
        assert_eq!(request.modes, ["strong_fast"]);
    }

    #[test]
    fn points_of_the_default_and_a_single_point_request() {
        let request = Request::parse(DEFAULT_REQUEST).unwrap();
        let points = request.points();
        assert_eq!(points.len(), 7);
        assert_eq!(
            points[0],
            Point {
                vddio: 3.3,
                temp: 25.0
            }
        );
        for vddio in [3.0, 3.6] {
            for temp in [125.0, 25.0, -40.0] {
                assert!(points.contains(&Point { vddio, temp }), "{vddio} {temp}");
            }
        }

        let single = DEFAULT_REQUEST
            .replace("min = 3.0, max = 3.6", "min = 3.3, max = 3.3")
            .replace("min = 125, max = -40", "min = 25, max = 25");
        assert_eq!(Request::parse(&single).unwrap().points().len(), 1);
    }

    #[test]
    fn supply_order_and_garbled_conditions_fail() {
        for (from, to) in [
            ("min = 3.0, max = 3.6", "min = 3.4, max = 3.6"),
            ("min = 3.0, max = 3.6", "min = 3.0, max = 3.2"),
            ("min = 3.0, max = 3.6", "min = 0, max = 3.6"),
            ("min = 125, max = -40", "min = 125, max = -300"),
            ("min = 125, max = -40", "min = 125"),
            ("min = 125, max = -40", "min = 125, max = \"cold\""),
        ] {
            assert!(DEFAULT_REQUEST.contains(from), "{from}");
            assert!(
                Request::parse(&DEFAULT_REQUEST.replace(from, to)).is_err(),
                "{to}"
            );
        }
        // equal columns are a single point, not an error
        let equal = DEFAULT_REQUEST.replace("min = 3.0, max = 3.6", "min = 3.3, max = 3.3");
        assert!(Request::parse(&equal).is_ok());
    }

    #[test]
    fn unknown_key_and_mode_fail() {
        let extra = DEFAULT_REQUEST.replace("vccd =", "vcc_core = 1.8\nvccd =");
        assert!(Request::parse(&extra).is_err());
        let wrong_mode = DEFAULT_REQUEST.replace("\"strong_fast\"", "\"strong_medium\"");
        assert!(Request::parse(&wrong_mode).is_err());
    }

    #[test]
    fn row_limits_are_the_specification_limits() {
        let at = |text: &str, from: &str, to: &str| {
            assert!(text.contains(from), "{from}");
            Request::parse(&text.replace(from, to))
        };
        assert!(at(DEFAULT_REQUEST, "max_rows = 100\n", "max_rows = 101\n").is_err());
        assert!(at(DEFAULT_REQUEST, "max_rows = 1000\n", "max_rows = 1000\n").is_ok());
        assert!(at(DEFAULT_REQUEST, "max_rows = 1000\n", "max_rows = 1001\n").is_err());
    }

    #[test]
    fn waveform_settings_must_be_positive() {
        for (from, to) in [
            ("tmax = ", "tmax = -"),
            ("r_fixture = 50", "r_fixture = 0"),
            ("settle = 0.005", "settle = nan"),
        ] {
            assert!(DEFAULT_REQUEST.contains(from), "{from}");
            assert!(
                Request::parse(&DEFAULT_REQUEST.replacen(from, to, 1)).is_err(),
                "{to}"
            );
        }
    }

    #[test]
    fn unseen_points_keep_clear_of_the_first_grid() {
        let mut request = Request::parse(DEFAULT_REQUEST).unwrap();
        // just past and just inside a tenth of the range from the grid's centre,
        // on either side of it
        for (offset, clear) in [
            (0.0999, false),
            (0.1001, true),
            (-0.0999, false),
            (-0.1001, true),
        ] {
            let point = request.surrogate.point([0.5 + offset, 0.5]);
            request.surrogate.unseen = vec![[point.vddio, point.temp]];
            assert_eq!(request.check().is_ok(), clear, "{offset}");
        }

        // outside the range, or a ramp step that is not positive
        let low = request.surrogate.point([-0.001, 0.3]);
        request.surrogate.unseen = vec![[low.vddio, low.temp]];
        assert!(request.check().is_err());
        let inside = request.surrogate.point([0.25, 0.3]);
        request.surrogate.unseen = vec![[inside.vddio, inside.temp]];
        assert!(request.check().is_ok());
        for step in [0.0, -0.04, f64::NAN] {
            request.surrogate.ramp_step = step;
            assert!(request.check().is_err(), "{step}");
        }
    }

    #[test]
    fn first_round_of_each_request_and_its_point_count() {
        let request = Request::parse(DEFAULT_REQUEST).unwrap();
        assert_eq!(request.surrogate.first_round, FirstRound::Grid);
        assert_eq!(request.surrogate.first_points().len(), 9);
        let ci = include_str!("../configs/ci.toml");
        let ci_request = Request::parse(ci).unwrap();
        assert_eq!(
            ci_request.surrogate.first_round,
            FirstRound::CornersAndCentre
        );
        let points = ci_request.surrogate.first_points();
        assert_eq!(points.len(), 5);
        assert!(points.contains(&[0.5, 0.5]));
        for corner in [[0.0, 0.0], [1.0, 0.0], [0.0, 1.0], [1.0, 1.0]] {
            assert!(points.contains(&corner), "{corner:?}");
        }
        // the CI request's centre is its envelope point
        let centre = ci_request.surrogate.point([0.5, 0.5]);
        assert_eq!((centre.vddio, centre.temp), (3.3, 25.0));
        assert_eq!(ci_request.points()[0], centre);

        // the point count holds at least the first round
        let at = |text: &str, from: &str, to: &str| {
            assert!(text.contains(from), "{from}");
            Request::parse(&text.replace(from, to))
        };
        assert!(at(ci, "max_points = 11\n", "max_points = 5\n").is_ok());
        assert!(at(ci, "max_points = 11\n", "max_points = 4\n").is_err());
        assert!(at(DEFAULT_REQUEST, "max_points = 51\n", "max_points = 9\n").is_ok());
        assert!(at(DEFAULT_REQUEST, "max_points = 51\n", "max_points = 8\n").is_err());
        let grid = "first_round = \"3 x 3 grid\"";
        assert!(at(DEFAULT_REQUEST, grid, "first_round = \"2 x 2\"").is_err());
        assert!(at(DEFAULT_REQUEST, &format!("{grid}\n"), "").is_err());
        let corners = at(
            DEFAULT_REQUEST,
            grid,
            "first_round = \"corners and centre\"",
        )
        .unwrap();
        assert_eq!(corners.surrogate.first_points().len(), 5);
    }

    #[test]
    fn unseen_points_keep_clear_of_their_own_first_round() {
        // just above the middle of the lowest temperature: a point of the
        // grid, but not of the corners and centre
        let mut request = Request::parse(DEFAULT_REQUEST).unwrap();
        let point = request.surrogate.point([0.5, 0.05]);
        request.surrogate.unseen = vec![[point.vddio, point.temp]];
        assert!(request.check().is_err());
        request.surrogate.first_round = FirstRound::CornersAndCentre;
        assert!(request.check().is_ok());
        let corner = request.surrogate.point([0.95, 0.0]);
        request.surrogate.unseen = vec![[corner.vddio, corner.temp]];
        assert!(request.check().is_err());
    }

    #[test]
    fn sparse_ramp_fails() {
        let sparse = DEFAULT_REQUEST.replace("dense_points = 397", "dense_points = 394");
        assert!(Request::parse(&sparse).is_err());
    }
}
