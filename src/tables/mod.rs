// Tables of one model: the runs behind it, its columns and its misses

pub mod envelope;
pub mod file;
pub mod iv;
pub mod waveform;

use crate::config::{Mode, Point, Request, WaveformSettings};
use crate::ibis::model::{Ramp, Rate};
use crate::run::deck::{Fixture, RampSpan, capacitance_output, pad_span};
use crate::run::pool::RunResult;
use anyhow::{Context, Result};
use envelope::{EdgeSources, Span};
use iv::{Curve, Kind, Reduced, clip, dense_curve, ramps_of, round_digits, table_span};
use waveform::{FixtureRun, WaveTable, capacitance, crossings, edge_of, ramp_rate};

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

    /// The [Ramp] rate of an edge and its 20 and 80 % crossings.
    pub fn ramp(&self, settings: &WaveformSettings, rising: bool) -> Result<(Rate, [f64; 2])> {
        ramp_of(&self.fixtures, settings, rising)
            .with_context(|| format!("[Ramp] of {}", self.label()))
    }
}

/// The [Ramp] rate of an edge and its 20 and 80 % crossings: rising into
/// VSSIO and falling into VDDIO, or the only fixture a Model_type has.
pub fn ramp_of(
    fixtures: &[FixtureRun],
    settings: &WaveformSettings,
    rising: bool,
) -> Result<(Rate, [f64; 2])> {
    let wanted = if rising {
        Fixture::Vssio
    } else {
        Fixture::Vddio
    };
    let fixture = fixtures
        .iter()
        .find(|run| run.fixture == wanted)
        .or(fixtures.first())
        .context("no waveform fixture")?;
    let (edge, from, to) = edge_of(fixture, settings, rising);
    let times = crossings(&edge, from, to, &[0.2, 0.8])?;
    let rate = ramp_rate(&edge, from, to)?;
    Ok((rate, [times[0], times[1]]))
}

/// The runs behind every column of a model. Indices point into the build's runs.
#[derive(Debug, Clone, PartialEq)]
pub struct Sources {
    pub typ: usize,
    /// Spans of the min and max columns of each table, in `Kind::ALL` order
    pub iv: Vec<[Vec<Span>; 2]>,
    /// Composite switching of the min and max columns, rising then falling
    pub edges: [EdgeSources; 2],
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
    /// How far the min column crosses before its runs and the max column
    /// after them: rising then falling, min then max
    pub brackets: [[Bracket; 2]; 2],
}

/// The worst crossing of a min or max column against one of its runs, over
/// the bound that the playback bench holds it to.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Bracket {
    pub ratio: f64,
    pub run: usize,
    pub fraction: f64,
    /// How far the column crosses beyond the farthest run (later than the
    /// latest for min, earlier than the earliest for max), over the same bound
    pub beyond: f64,
}

/// Share of the pad's delay that a played-back crossing may miss by, with
/// the floor of `BRACKET_FLOOR`, as the playback bench holds it: 7.5 % on a
/// falling edge that the strong pull-down drives (DM 110, 010, 100), whose
/// gate lags in the unlike load, and 5 % on every other edge.
pub fn bracket_share(mode: &Mode, rising: bool) -> f64 {
    let strong_pulldown = matches!(mode.dm, [1, 1, 0] | [0, 1, 0] | [1, 0, 0]);
    if !rising && strong_pulldown {
        GATE_LAG_SHARE
    } else {
        SPEC_SHARE
    }
}

pub const SPEC_SHARE: f64 = 0.05;
pub const GATE_LAG_SHARE: f64 = 0.075;
pub const BRACKET_FLOOR: f64 = 2e-12;
pub const BRACKET_FRACTIONS: [f64; 3] = [0.2, 0.5, 0.8];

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

/// File stem of the envelope model (no corner) or of one corner's model.
pub fn model_name(mode: &Mode, corner: Option<&str>) -> String {
    match corner {
        None => mode.model.to_string(),
        Some(corner) => format!("{}_{corner}", mode.model),
    }
}

/// Scope of the model over every corner.
pub const ENVELOPE_SCOPE: &str = "every corner";

/// Point runs from the finished deck of every corner, which holds its ramps
/// and C_comp steps, and from its settled waveforms.
pub fn runs_of(
    request: &Request,
    corners: &[String],
    mode: &Mode,
    results: &[RunResult],
    waves: Vec<(usize, Vec<Vec<FixtureRun>>)>,
) -> Result<Vec<PointRun>> {
    let points = request.points();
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
            let curves = curves_at(request, &results[index], at, *point).with_context(context)?;
            let c_comp = c_comp_at(request, &results[index], at).with_context(context)?;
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

/// Point runs from decks that ran the ramps alone. They have no fixture
/// runs, and their C_comp is NaN.
pub fn ramp_runs_of(
    request: &Request,
    corners: &[String],
    mode: &Mode,
    results: &[RunResult],
) -> Result<Vec<PointRun>> {
    let points = request.points();
    let mut runs = Vec::new();
    for (index, corner) in corners.iter().enumerate() {
        for (at, point) in points.iter().enumerate() {
            let curves = curves_at(request, &results[index], at, *point).with_context(|| {
                format!(
                    "{} at {corner}, {} V, {} C",
                    mode.model, point.vddio, point.temp
                )
            })?;
            runs.push(PointRun {
                corner: corner.clone(),
                point: *point,
                curves,
                fixtures: Vec::new(),
                c_comp: f64::NAN,
                doublings: 0,
            });
        }
    }
    Ok(runs)
}

/// C_comp of point `at` of a deck that ran the C_comp step.
pub fn c_comp_at(request: &Request, result: &RunResult, at: usize) -> Result<f64> {
    let output = capacitance_output(at);
    let columns = result
        .files
        .get(&output)
        .with_context(|| format!("run {} has no {output}", result.name))?;
    Ok(round_digits(
        capacitance(columns, request.capacitance.edge).context("C_comp")?,
    ))
}

/// I-V tables that miss their 4x denser ramp at the row limit.
pub fn iv_misses(name: &str, tables: &[Reduced]) -> Vec<String> {
    tables
        .iter()
        .filter(|table| table.misses())
        .map(|table| {
            format!(
                "model:table:{name}/{}  [{}] misses its 4x denser ramp by {:.2} tolerances at {} rows",
                table.kind.keyword().replace(' ', "_"),
                table.kind.keyword(),
                table.worst_ratio,
                table.rows.len()
            )
        })
        .collect()
}

/// Dense curves of point `at` of a deck with the request's ramps, cut to
/// the table spans.
fn curves_at(request: &Request, result: &RunResult, at: usize, point: Point) -> Result<Vec<Curve>> {
    let top = request.vddio.top();
    let span = RampSpan::of_sweep(request, pad_span(point.vddio, top));
    let ramps = ramps_of(result, at, point.vddio, span)?;
    Kind::ALL
        .iter()
        .map(|&kind| {
            let (from, to) = table_span(kind, top);
            clip(&dense_curve(&ramps, kind), kind, from, to)
        })
        .collect()
}

/// Misses of a model: tables that miss their simulation at the row limit,
/// columns whose playback does not cross, settled levels that disagree with
/// the I-V tables and [Ramp] rates that are NA.
pub fn model_misses(model: &ModelTables) -> Vec<String> {
    let name = &model.name;
    let mut misses = iv_misses(name, &model.tables);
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
        for (which, edge) in ["Rising", "Falling"].iter().enumerate() {
            for (slot, column) in ["min", "max"].iter().enumerate() {
                if !wave.brackets[which][slot].ratio.is_finite() {
                    misses.push(format!(
                        "model:playback:{name}/{edge}_{}_{column}  the {column} column of the [{edge} Waveform] played back into the {} fixture does not cross 20, 50 and 80 % of its swing",
                        wave.fixture.name(),
                        wave.fixture.name(),
                    ));
                }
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
    for (edge, rates) in [
        ("rising", &model.ramp.rising),
        ("falling", &model.ramp.falling),
    ] {
        for (column, rate) in [("min", rates.min), ("max", rates.max)] {
            if rate.is_none() {
                misses.push(format!(
                    "model:ramp:{name}/{edge}_{column}  [Ramp] {column} of the {edge} edge is NA: its played-back edge does not cross 20 and 80 % of its swing"
                ));
            }
        }
    }
    misses
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::mode;
    use crate::ibis::model::Rates;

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
        let typical = Rate { dv: 1.2, dt: 1e-9 };
        let rate = Rates {
            typ: typical,
            min: Some(typical),
            max: Some(typical),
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
                brackets: Default::default(),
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
                edges: Default::default(),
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

        // a played-back column that never crosses, and a [Ramp] column left NA
        let mut unplayed = model(0.0);
        unplayed.waves[0].brackets[1][0].ratio = f64::INFINITY;
        let misses = model_misses(&unplayed);
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].starts_with("model:playback:gpiov2_strong_fast_tt/Falling_vssio_min "));
        let mut no_ramp = model(0.0);
        no_ramp.ramp.rising.max = None;
        let misses = model_misses(&no_ramp);
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].starts_with("model:ramp:gpiov2_strong_fast_tt/rising_max "));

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
}
