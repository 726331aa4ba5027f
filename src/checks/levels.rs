// Settled levels of a written model's V-T tables against its own I-V tables

use crate::ibis::model::{IvTable, Model, Tmm, Waveform};
use crate::tables::COLUMNS;
use crate::tables::iv::{Kind, Reduced};
use crate::tables::waveform::iv_level;
use anyhow::{Context, Result, bail};

/// One end of a V-T column against the level at which the same column's I-V
/// tables meet that table's fixture.
#[derive(Debug, Clone, PartialEq)]
pub struct LevelRow {
    pub edge: &'static str,
    pub v_fixture: f64,
    pub column: &'static str,
    pub end: &'static str,
    pub written: f64,
    pub iv: f64,
    /// Mismatch in % of the swing between the two I-V levels
    pub share: f64,
}

fn pick(value: &Tmm, column: usize) -> Option<f64> {
    match column {
        0 => Some(value.typ),
        1 => value.min,
        _ => value.max,
    }
}

fn column_table(table: Option<&IvTable>, kind: Kind, column: usize) -> Result<Reduced> {
    let table = table.with_context(|| format!("no [{}] table", kind.keyword()))?;
    let rows = table
        .rows
        .iter()
        .map(|row| {
            pick(&row.current, column)
                .map(|current| (row.voltage, current))
                .with_context(|| {
                    format!(
                        "[{}] has no {} value at {} V",
                        kind.keyword(),
                        COLUMNS[column],
                        row.voltage
                    )
                })
        })
        .collect::<Result<Vec<_>>>()?;
    if rows.is_empty() {
        bail!("[{}] has no rows", kind.keyword());
    }
    Ok(Reduced {
        kind,
        rows,
        min: Vec::new(),
        max: Vec::new(),
        full_scale: 0.0,
        worst_ratio: 0.0,
    })
}

fn fixture_of(wave: &Waveform, column: usize) -> f64 {
    match column {
        1 => wave.v_fixture_min.unwrap_or(wave.v_fixture),
        2 => wave.v_fixture_max.unwrap_or(wave.v_fixture),
        _ => wave.v_fixture,
    }
}

/// Every column's first and last V-T row against its I-V levels. A model
/// with min and max supplies is checked in all three columns, one with typ
/// alone in typ.
pub fn levels(model: &Model) -> Result<Vec<LevelRow>> {
    let count = if model.voltage_range.min.is_some() && model.voltage_range.max.is_some() {
        3
    } else {
        1
    };
    let mut rows = Vec::new();
    for column in 0..count {
        let vddio = pick(&model.voltage_range, column).expect("checked above");
        let tables = [
            column_table(model.pulldown.as_ref(), Kind::Pulldown, column)?,
            column_table(model.pullup.as_ref(), Kind::Pullup, column)?,
            column_table(model.gnd_clamp.as_ref(), Kind::GndClamp, column)?,
            column_table(model.power_clamp.as_ref(), Kind::PowerClamp, column)?,
        ];
        for (edge, waves) in [("Rising", &model.rising), ("Falling", &model.falling)] {
            for wave in waves.iter() {
                let v_fixture = fixture_of(wave, column);
                let level = |high: bool| {
                    iv_level(&tables, high, wave.r_fixture, v_fixture, vddio).with_context(|| {
                        format!("[{edge} Waveform] {} into {v_fixture} V", COLUMNS[column])
                    })
                };
                let (low, high) = (level(false)?, level(true)?);
                let (start, end) = if edge == "Rising" {
                    (low, high)
                } else {
                    (high, low)
                };
                let written = |row: Option<&crate::ibis::model::WaveRow>| {
                    row.and_then(|row| pick(&row.voltage, column))
                        .with_context(|| {
                            format!(
                                "[{edge} Waveform] into {v_fixture} V has no {} rows",
                                COLUMNS[column]
                            )
                        })
                };
                let swing = (high - low).abs();
                for (name, value, iv) in [
                    ("start", written(wave.rows.first())?, start),
                    ("end", written(wave.rows.last())?, end),
                ] {
                    rows.push(LevelRow {
                        edge,
                        v_fixture,
                        column: COLUMNS[column],
                        end: name,
                        written: value,
                        iv,
                        share: 100.0 * (value - iv).abs() / swing,
                    });
                }
            }
        }
    }
    if rows.is_empty() {
        bail!("model {} has no V-T tables", model.name);
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::parse;

    fn typ_model() -> Model {
        let path = concat!(
            env!("CARGO_MANIFEST_DIR"),
            "/samples/ci/gpiov2_strong_fast.ibs"
        );
        let mut model = parse(&std::fs::read_to_string(path).unwrap())
            .unwrap()
            .models[0]
            .clone();
        model.voltage_range.min = None;
        model.voltage_range.max = None;
        model
    }

    #[test]
    fn typ_levels_of_a_built_model_and_a_level_moved_past_the_limit() {
        let model = typ_model();
        let rows = levels(&model).unwrap();
        assert_eq!(rows.len(), 8);
        assert!(rows.iter().all(|row| row.share < 2.0), "{rows:?}");

        // 2.1 % of the swing on the falling edge's end, which starts at 0 %
        let swing = (rows[1].iv - rows[0].iv).abs();
        let mut moved = model.clone();
        let last = moved.falling[0].rows.len() - 1;
        moved.falling[0].rows[last].voltage.typ = rows[5].iv + 0.021 * swing;
        let share = levels(&moved).unwrap()[5].share;
        assert!(share > 2.0 && share < 2.2, "{share}");
    }

    #[test]
    fn missing_tables_fail() {
        let mut model = typ_model();
        model.pullup = None;
        assert!(levels(&model).is_err());
        let mut model = typ_model();
        model.rising.clear();
        model.falling.clear();
        assert!(levels(&model).is_err());
    }
}
