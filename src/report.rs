// Build report: CSV copies of the written tables, the runs behind each column, plots

use crate::config::Mode;
use crate::ibis::model::{Rate, Rates};
use crate::plot;
use crate::tables::{
    BRACKET_FLOOR, COLUMNS, CONSISTENCY_LIMIT, GATE_LAG_SHARE, ModelTables, PointRun, SPEC_SHARE,
};
use anyhow::Result;
use std::fmt::Write as _;

fn csv_number(value: Option<f64>) -> String {
    value.map_or("NA".to_string(), |value| format!("{value:e}"))
}

fn column_value(values: &[f64], index: usize) -> Option<f64> {
    values.get(index).copied()
}

/// Full-precision copy of the rows, for the round-trip check of the writer.
pub fn tables_csv(model: &ModelTables) -> String {
    let mut text = String::from("table,voltage,typ,min,max\n");
    for table in &model.tables {
        for (index, (voltage, current)) in table.rows.iter().enumerate() {
            let _ = writeln!(
                text,
                "{},{voltage:e},{current:e},{},{}",
                table.kind.keyword(),
                csv_number(column_value(&table.min, index)),
                csv_number(column_value(&table.max, index))
            );
        }
    }
    text
}

/// Full-precision copy of the V-T rows, [Ramp] and C_comp, for the same check.
pub fn waveforms_csv(model: &ModelTables) -> String {
    let mut text = String::from("table,v_fixture,time,typ,min,max\n");
    for wave in &model.waves {
        for (keyword, table) in [
            ("Rising Waveform", &wave.rising),
            ("Falling Waveform", &wave.falling),
        ] {
            for (index, (time, voltage)) in table.rows.iter().enumerate() {
                let _ = writeln!(
                    text,
                    "{keyword},{:e},{time:e},{voltage:e},{},{}",
                    wave.v_fixture[0],
                    csv_number(column_value(&table.min, index)),
                    csv_number(column_value(&table.max, index))
                );
            }
        }
    }
    let ramp = &model.ramp;
    let parts: [(&str, fn(Rate) -> f64); 2] = [("dv", |rate| rate.dv), ("dt", |rate| rate.dt)];
    for (name, rates) in [("dV/dt_r", &ramp.rising), ("dV/dt_f", &ramp.falling)] {
        for (part, value) in parts {
            let _ = writeln!(
                text,
                "{name},NA,{part},{:e},{},{}",
                value(rates.typ),
                csv_number(rates.min.map(value)),
                csv_number(rates.max.map(value))
            );
        }
    }
    let [typ, min, max] = model.c_comp;
    let _ = writeln!(text, "C_comp,NA,NA,{typ:e},{min:e},{max:e}");
    text
}

/// Every run of the build, for the check that reads them again.
pub fn runs_csv(all_runs: &[(Mode, Vec<PointRun>)]) -> String {
    let mut text = String::from("mode,corner,vddio,temperature,doublings\n");
    for (mode, runs) in all_runs {
        for run in runs {
            let _ = writeln!(
                text,
                "{},{},{:e},{:e},{}",
                mode.name, run.corner, run.point.vddio, run.point.temp, run.doublings
            );
        }
    }
    text
}

/// Which run sets each column of each table, over which span.
pub fn sources_csv(models: &[&ModelTables], runs: &[(Mode, Vec<PointRun>)]) -> String {
    let mut text = String::from("model,table,column,from,to,corner,vddio,temperature\n");
    for model in models {
        let Some((_, runs)) = runs.iter().find(|(mode, _)| mode.model == model.mode.model) else {
            continue;
        };
        for row in source_rows(model, runs) {
            let _ = writeln!(
                text,
                "{},{},{},{},{},{},{},{}",
                model.name,
                row.table,
                row.column,
                row.from,
                row.to,
                row.corner,
                row.vddio,
                row.temp
            );
        }
    }
    text
}

/// One row of the sources table.
pub struct SourceRow {
    pub table: String,
    pub column: &'static str,
    pub from: String,
    pub to: String,
    pub corner: String,
    pub vddio: f64,
    pub temp: f64,
}

/// The run behind every column of a model: spans in volts for I-V tables,
/// spans in seconds for the switching of the min and max edges, whole tables
/// for the typ edges, typ [Ramp] and C_comp. [Ramp] min and max come from
/// their own columns' edges.
pub fn source_rows(model: &ModelTables, runs: &[PointRun]) -> Vec<SourceRow> {
    let row = |table: String, column: &'static str, from: String, to: String, run: usize| {
        let run = &runs[run];
        SourceRow {
            table,
            column,
            from,
            to,
            corner: run.corner.clone(),
            vddio: run.point.vddio,
            temp: run.point.temp,
        }
    };
    let mut rows = Vec::new();
    for (table, spans) in model.tables.iter().zip(&model.sources.iv) {
        let keyword = format!("[{}]", table.kind.keyword());
        let (first, last) = (table.rows[0].0, table.rows[table.rows.len() - 1].0);
        rows.push(row(
            keyword.clone(),
            "typ",
            format!("{first}"),
            format!("{last}"),
            model.sources.typ,
        ));
        for (column, spans) in ["min", "max"].into_iter().zip(spans) {
            for span in spans {
                rows.push(row(
                    keyword.clone(),
                    column,
                    format!("{:.6}", span.from),
                    format!("{:.6}", span.to),
                    span.run,
                ));
            }
        }
    }
    for (edge, sources) in ["[Rising Waveform]", "[Falling Waveform]"]
        .iter()
        .zip(&model.sources.edges)
    {
        rows.push(row(
            edge.to_string(),
            "typ",
            "NA".into(),
            "NA".into(),
            model.sources.typ,
        ));
        for (column, switching) in [("min", &sources.min), ("max", &sources.max)] {
            for (driver, spans) in [("Ku", &switching.up), ("Kd", &switching.down)] {
                for span in spans {
                    rows.push(row(
                        format!("{edge} {driver}"),
                        column,
                        format!("{:e}", span.from),
                        format!("{:e}", span.to),
                        span.run,
                    ));
                }
            }
        }
    }
    for keyword in ["[Ramp] dV/dt_r", "[Ramp] dV/dt_f"] {
        rows.push(row(
            keyword.to_string(),
            "typ",
            "NA".into(),
            "NA".into(),
            model.sources.typ,
        ));
    }
    for (column, run) in [
        ("typ", model.sources.typ),
        ("min", model.sources.c_comp[0]),
        ("max", model.sources.c_comp[1]),
    ] {
        rows.push(row("C_comp".into(), column, "NA".into(), "NA".into(), run));
    }
    rows
}

/// One line per table, column and run: the run, how many spans it sets, their
/// total width and the widest, widest total first.
fn source_summary(rows: &[SourceRow]) -> Vec<String> {
    struct Share<'a> {
        row: &'a SourceRow,
        spans: usize,
        total: f64,
        widest: (f64, &'a str, &'a str),
    }
    let mut lines = Vec::new();
    let mut groups: Vec<(&str, &str)> = Vec::new();
    for row in rows {
        if !groups.contains(&(row.table.as_str(), row.column)) {
            groups.push((row.table.as_str(), row.column));
        }
    }
    for (table, column) in groups {
        let mut shares: Vec<Share> = Vec::new();
        for row in rows
            .iter()
            .filter(|row| row.table == table && row.column == column)
        {
            let width = match (row.from.parse::<f64>(), row.to.parse::<f64>()) {
                (Ok(from), Ok(to)) => to - from,
                _ => f64::NAN,
            };
            let span = (width, row.from.as_str(), row.to.as_str());
            let same = |share: &&mut Share| {
                share.row.corner == row.corner
                    && share.row.vddio == row.vddio
                    && share.row.temp == row.temp
            };
            match shares.iter_mut().find(|share| same(share)) {
                Some(share) => {
                    share.spans += 1;
                    share.total += width;
                    if width > share.widest.0 {
                        share.widest = span;
                    }
                }
                None => shares.push(Share {
                    row,
                    spans: 1,
                    total: width,
                    widest: span,
                }),
            }
        }
        shares.sort_by(|a, b| b.total.total_cmp(&a.total));
        for share in shares {
            let (total, widest) = if share.total.is_nan() {
                ("NA".to_string(), "whole table".to_string())
            } else if table.contains("Waveform] K") {
                // time spans of a switching coefficient, in seconds
                let time = |text: &str| {
                    text.parse::<f64>()
                        .map(|value| format!("{value:.4e} s"))
                        .unwrap_or_else(|_| text.to_string())
                };
                (
                    format!("{:.4e} s", share.total),
                    format!("{} to {}", time(share.widest.1), time(share.widest.2)),
                )
            } else {
                (
                    format!("{:.4}", share.total),
                    format!("{} to {}", share.widest.1, share.widest.2),
                )
            };
            let row = share.row;
            lines.push(format!(
                "{table} | {column} | {} | {} | {} | {} | {total} | {widest}",
                row.corner, row.vddio, row.temp, share.spans
            ));
        }
    }
    lines
}

/// Every run's dense curve of one table, with the written columns over them.
pub fn iv_plot(model: &ModelTables, runs: &[PointRun], index: usize) -> Result<String> {
    let table = &model.tables[index];
    let mut series = Vec::new();
    for run in runs {
        let curve = &run.curves[index];
        series.push(plot::Series {
            label: run.label(),
            group: run.corner.clone(),
            stroke: plot::Stroke::Run,
            points: curve
                .voltage
                .iter()
                .copied()
                .zip(curve.current.iter().copied())
                .collect(),
        });
    }
    for (column, name) in COLUMNS.iter().enumerate() {
        series.push(plot::Series {
            label: format!("{name} column"),
            group: "envelope".to_string(),
            stroke: plot::Stroke::Column,
            points: table.column(column),
        });
    }
    plot::svg(&plot::Plot {
        title: format!(
            "[{}] of {}, every run and the written columns",
            table.kind.keyword(),
            model.name
        ),
        x_label: "V (table convention)".to_string(),
        y_label: "I into the pin (A)".to_string(),
        series,
    })
}

pub fn report(models: &[&ModelTables], all_runs: &[(Mode, Vec<PointRun>)]) -> String {
    let runs_of = |model: &ModelTables| -> &[PointRun] {
        all_runs
            .iter()
            .find(|(mode, _)| mode.model == model.mode.model)
            .map(|(_, runs)| runs.as_slice())
            .unwrap_or(&[])
    };
    let mut text = String::from(
        "# I-V tables\n\n| model | table | rows | typ full scale (A) | worst interpolation miss / tolerance, any column |\n|---|---|---|---|---|\n",
    );
    for model in models {
        for table in &model.tables {
            let _ = writeln!(
                text,
                "| {} | [{}] | {} | {:.4e} | {:.3} |",
                model.name,
                table.kind.keyword(),
                table.rows.len(),
                table.full_scale,
                table.worst_ratio
            );
        }
    }

    text.push_str(
        "\n# Runs behind each column\n\nFor each table and column, every run that sets it somewhere, with the number of spans it sets, their total width and its widest span, in the table's own voltage convention or, for the switching coefficients, in seconds. `sources.csv` lists every span. The typ edges are one run's own. The min and max edges are played back from composite switching, and the runs behind each coefficient's time spans are counted here in seconds. [Ramp] and C_comp name one run each.\n\n| model | table | column | corner | VDDIO (V) | T (C) | spans | total width | widest span |\n|---|---|---|---|---|---|---|---|---|\n",
    );
    for model in models {
        for summary in source_summary(&source_rows(model, runs_of(model))) {
            let _ = writeln!(text, "| {} | {summary} |", model.name);
        }
    }

    text.push_str(
        "\n# V-T tables\n\n| model | table | fixture | rows | typ DC swing (V) | half windows typ / min / max (s) | ends from settled level typ / min / max (% of swing) | worst row miss / tolerance |\n|---|---|---|---|---|---|---|---|\n",
    );
    for model in models {
        for wave in &model.waves {
            for (which, (keyword, table)) in [
                ("Rising Waveform", &wave.rising),
                ("Falling Waveform", &wave.falling),
            ]
            .into_iter()
            .enumerate()
            {
                let halves = wave.half_window[which]
                    .map(|half| format!("{half:.3e}"))
                    .join(" / ");
                let ends = wave.residual[which]
                    .map(|share| format!("{:.3}", share * 100.0))
                    .join(" / ");
                let _ = writeln!(
                    text,
                    "| {} | [{keyword}] | {} | {} | {:.4} | {halves} | {ends} | {:.3} |",
                    model.name,
                    wave.fixture.name(),
                    table.rows.len(),
                    table.swing,
                    table.worst_ratio
                );
            }
        }
    }

    let _ = writeln!(
        text,
        "\n# Min and max columns against their runs\n\nIn each fixture, the min column must cross 20, 50 and 80 % of its swing no earlier than any run of its column, and the max column no later. Each row gives the worst ratio of the early (min) or late (max) time to the bound of {} % of the run's delay or {} ps ({} % on the falling edges that the strong pull-down drives), with the run and crossing behind it. Zero means the column brackets every run. The last column gives, over the same bound, how far the column crosses beyond the farthest run (later than the latest for min, earlier than the earliest for max): the composite takes the slowest coefficients and the weakest tables together, so it can lie well outside every run.\n\n| model | table | fixture | column | worst ratio | run | crossing | beyond the farthest run |\n|---|---|---|---|---|---|---|---|",
        SPEC_SHARE * 100.0,
        BRACKET_FLOOR * 1e12,
        GATE_LAG_SHARE * 100.0
    );
    for model in models {
        let runs = runs_of(model);
        for wave in &model.waves {
            for (which, keyword) in ["Rising Waveform", "Falling Waveform"].iter().enumerate() {
                for (slot, column) in ["min", "max"].iter().enumerate() {
                    let bracket = wave.brackets[which][slot];
                    let label = runs
                        .get(bracket.run)
                        .map(PointRun::label)
                        .unwrap_or_default();
                    let _ = writeln!(
                        text,
                        "| {} | [{keyword}] | {} | {column} | {:.3} | {label} | {:.0} % | {:.3} |",
                        model.name,
                        wave.fixture.name(),
                        bracket.ratio,
                        bracket.fraction * 100.0,
                        bracket.beyond
                    );
                }
            }
        }
    }

    text.push_str("\n# [Ramp] and C_comp\n\nThe 20 and 80 % crossings are from the OUT edge's 50 % point; an 80 % point far past the 50 % point sits on the edge's slow tail.\n\n| model | column | dV/dt_r | 20 / 80 % rising (s) | dV/dt_f | 20 / 80 % falling (s) | C_comp (F) |\n|---|---|---|---|---|---|---|\n");
    for model in models {
        let ramp = &model.ramp;
        for (column, name) in COLUMNS.iter().enumerate() {
            let pick = |rates: &Rates| match column {
                1 => rates.min.unwrap_or(rates.typ),
                2 => rates.max.unwrap_or(rates.typ),
                _ => rates.typ,
            };
            let (rising, falling) = (pick(&ramp.rising), pick(&ramp.falling));
            let [rise_times, fall_times] =
                [model.ramp_times[0][column], model.ramp_times[1][column]];
            let _ = writeln!(
                text,
                "| {} | {name} | {:.4} V / {:.4e} s | {:.4e} / {:.4e} | {:.4} V / {:.4e} s | {:.4e} / {:.4e} | {:.4e} |",
                model.name,
                rising.dv,
                rising.dt,
                rise_times[0],
                rise_times[1],
                falling.dv,
                falling.dt,
                fall_times[0],
                fall_times[1],
                model.c_comp[column]
            );
        }
    }

    let _ = writeln!(
        text,
        "\n# Settled levels against the I-V tables\n\nEach V-T column's first and last row against the level at which the same column's I-V tables meet the same fixture. Above {CONSISTENCY_LIMIT} % of the swing a row goes to the pending list.\n\n| model | table | fixture | column | row | written (V) | I-V tables (V) | mismatch (% of swing) |\n|---|---|---|---|---|---|---|---|"
    );
    for model in models {
        for wave in &model.waves {
            for (column, edge, end, written, iv, mismatch) in wave.consistency() {
                let _ = writeln!(
                    text,
                    "| {} | [{edge} Waveform] | {} | {column} | {end} | {written:.5} | {iv:.5} | {mismatch:.3} |",
                    model.name,
                    wave.fixture.name()
                );
            }
        }
    }
    text
}
