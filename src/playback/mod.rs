// Behavioural playback: switching coefficients from two fixtures, the SPICE
// driver they drive, and the composite min and max columns

pub mod composite;

use crate::ibis::model::{IvTable, Model, Waveform};
use crate::surrogate::shape::value_at;
use anyhow::{Context, Result, bail};
use std::fmt::Write as _;

/// Points of the log-time grid on which runs' coefficients are compared.
pub const GRID_POINTS: usize = 2000;
/// First nonzero time of that grid.
pub const GRID_START: f64 = 1e-12;

/// Coefficients that cannot be solved: a figure that fails, not a crash.
#[derive(Debug, Clone, PartialEq)]
pub struct Unsolved(pub String);

impl std::fmt::Display for Unsolved {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for Unsolved {}

/// One column's I-V tables as (voltage, current into the pin), voltages
/// rising. The pull-up and power clamp are referenced to VDDIO.
#[derive(Debug, Clone, PartialEq)]
pub struct IvSet {
    pub pulldown: Vec<(f64, f64)>,
    pub pullup: Vec<(f64, f64)>,
    pub gnd_clamp: Vec<(f64, f64)>,
    pub power_clamp: Vec<(f64, f64)>,
}

/// A column's tables and supply: what the driver needs besides its switching.
#[derive(Debug, Clone, PartialEq)]
pub struct Drive {
    pub iv: IvSet,
    pub vddio: f64,
    pub c_comp: f64,
}

/// One edge into one fixture, time zero at the input's 50 % point.
#[derive(Debug, Clone, PartialEq)]
pub struct FixtureEdge {
    pub r_fixture: f64,
    pub v_fixture: f64,
    pub time: Vec<f64>,
    pub voltage: Vec<f64>,
}

/// Ku(t) of the pull-up and Kd(t) of the pull-down on one time grid.
#[derive(Debug, Clone, PartialEq)]
pub struct Coefficients {
    pub time: Vec<f64>,
    pub up: Vec<f64>,
    pub down: Vec<f64>,
}

impl Coefficients {
    pub fn last(&self) -> (f64, f64) {
        let end = self.time.len() - 1;
        (self.up[end], self.down[end])
    }
}

/// Straight line through the two rows either side, and through the end rows
/// beyond the table, as the `pwl()` of an ngspice B-source reads it.
pub fn lookup(rows: &[(f64, f64)], x: f64) -> f64 {
    if rows.len() == 1 {
        return rows[0].1;
    }
    let upper = rows
        .partition_point(|row| row.0 < x)
        .clamp(1, rows.len() - 1);
    let ((x0, y0), (x1, y1)) = (rows[upper - 1], rows[upper]);
    y0 + (y1 - y0) * (x - x0) / (x1 - x0)
}

/// Every row time of the edges, once each.
pub fn union_grid(edges: &[&FixtureEdge]) -> Vec<f64> {
    let mut grid: Vec<f64> = edges
        .iter()
        .flat_map(|edge| edge.time.iter().copied())
        .collect();
    grid.sort_by(f64::total_cmp);
    grid.dedup();
    grid
}

/// Zero, then `GRID_POINTS` times spaced evenly in log time up to `end`.
pub fn log_grid(end: f64) -> Vec<f64> {
    let ratio = (end / GRID_START).ln() / (GRID_POINTS - 1) as f64;
    std::iter::once(0.0)
        .chain((0..GRID_POINTS).map(|k| GRID_START * (ratio * k as f64).exp()))
        .collect()
}

fn check_rows(name: &str, rows: &[(f64, f64)]) -> Result<()> {
    if rows.len() < 2 {
        bail!("{name} has {} rows", rows.len());
    }
    if !rows.windows(2).all(|pair| pair[1].0 > pair[0].0)
        || rows
            .iter()
            .any(|row| !row.0.is_finite() || !row.1.is_finite())
    {
        bail!("{name} rows must rise in their first column and be finite");
    }
    Ok(())
}

impl Drive {
    fn check(&self) -> Result<()> {
        for (name, rows) in [
            ("[Pulldown]", &self.iv.pulldown),
            ("[Pullup]", &self.iv.pullup),
            ("[GND Clamp]", &self.iv.gnd_clamp),
            ("[POWER Clamp]", &self.iv.power_clamp),
        ] {
            check_rows(name, rows)?;
        }
        if !(self.vddio > 0.0) || !(self.c_comp >= 0.0) || !self.c_comp.is_finite() {
            bail!(
                "a driver needs a positive supply and C_comp, not {} V and {} F",
                self.vddio,
                self.c_comp
            );
        }
        Ok(())
    }

    /// Pull-up and pull-down currents at `pad` volts with the driver fully on.
    pub fn drivers(&self, pad: f64) -> (f64, f64) {
        (
            lookup(&self.iv.pullup, self.vddio - pad),
            lookup(&self.iv.pulldown, pad),
        )
    }

    pub fn clamps(&self, pad: f64) -> f64 {
        lookup(&self.iv.gnd_clamp, pad) + lookup(&self.iv.power_clamp, self.vddio - pad)
    }
}

/// Ku and Kd at each time of `grid` from one edge into two fixtures, as the
/// two-waveform method of IBIS solves them. At each time the fixture's current
/// into the pin equals Ku Ipu + Kd Ipd, the clamps and C_comp dV/dt.
pub fn solve(drive: &Drive, edges: [&FixtureEdge; 2], grid: &[f64]) -> Result<Coefficients> {
    drive.check()?;
    for edge in edges {
        check_rows(
            "a V-T table",
            &edge
                .time
                .iter()
                .copied()
                .zip(edge.voltage.iter().copied())
                .collect::<Vec<_>>(),
        )?;
        if !(edge.r_fixture > 0.0) {
            bail!("R_fixture of {} ohm", edge.r_fixture);
        }
    }
    if edges[0].v_fixture == edges[1].v_fixture {
        bail!(
            "two fixtures to the same {} V cannot separate the pull-up from the pull-down",
            edges[0].v_fixture
        );
    }
    if grid.len() < 2 || !grid.windows(2).all(|pair| pair[1] > pair[0]) {
        bail!("the time grid must rise");
    }

    let last = grid.len() - 1;
    let mut up = Vec::with_capacity(grid.len());
    let mut down = Vec::with_capacity(grid.len());
    for (k, &at) in grid.iter().enumerate() {
        let (before, after) = (grid[k.saturating_sub(1)], grid[(k + 1).min(last)]);
        let mut system = [[0.0; 3]; 2];
        for (row, edge) in edges.iter().enumerate() {
            let pad = value_at(&edge.time, &edge.voltage, at);
            let slope = (value_at(&edge.time, &edge.voltage, after)
                - value_at(&edge.time, &edge.voltage, before))
                / (after - before);
            let (pullup, pulldown) = drive.drivers(pad);
            system[row] = [
                pullup,
                pulldown,
                (edge.v_fixture - pad) / edge.r_fixture - drive.clamps(pad) - drive.c_comp * slope,
            ];
        }
        let [[a, b, e], [c, d, f]] = system;
        let determinant = a * d - b * c;
        let (ku, kd) = ((e * d - b * f) / determinant, (a * f - e * c) / determinant);
        if !ku.is_finite() || !kd.is_finite() {
            return Err(Unsolved(format!(
                "the switching coefficients are not finite at {at:e} s (Ku {ku}, Kd {kd})"
            ))
            .into());
        }
        up.push(ku);
        down.push(kd);
    }
    Ok(Coefficients {
        time: grid.to_vec(),
        up,
        down,
    })
}

// Driver from a written model

fn iv_column(table: Option<&IvTable>, keyword: &str, column: usize) -> Result<Vec<(f64, f64)>> {
    let table = table.with_context(|| format!("the model has no {keyword}"))?;
    table
        .rows
        .iter()
        .map(|row| {
            pick(row.current.typ, row.current.min, row.current.max, column)
                .map(|current| (row.voltage, current))
                .with_context(|| {
                    format!(
                        "{keyword} at {} V has no {} column",
                        row.voltage, COLUMN_NAMES[column]
                    )
                })
        })
        .collect()
}

/// Column names in IBIS order.
pub const COLUMN_NAMES: [&str; 3] = ["typ", "min", "max"];

fn pick(typ: f64, min: Option<f64>, max: Option<f64>, column: usize) -> Option<f64> {
    match column {
        0 => Some(typ),
        1 => min,
        _ => max,
    }
}

/// The column's fixture edge of one written waveform table. V_fixture_min and
/// V_fixture_max apply to their columns when given.
pub fn fixture_edge(wave: &Waveform, column: usize) -> Result<FixtureEdge> {
    let v_fixture = pick(
        wave.v_fixture,
        wave.v_fixture_min,
        wave.v_fixture_max,
        column,
    )
    .unwrap_or(wave.v_fixture);
    let mut edge = FixtureEdge {
        r_fixture: wave.r_fixture,
        v_fixture,
        time: Vec::new(),
        voltage: Vec::new(),
    };
    for row in &wave.rows {
        let value =
            pick(row.voltage.typ, row.voltage.min, row.voltage.max, column).with_context(|| {
                format!(
                    "a V-T row at {} s has no {} column",
                    row.time, COLUMN_NAMES[column]
                )
            })?;
        edge.time.push(row.time);
        edge.voltage.push(value);
    }
    if wave.l_fixture.is_some_and(|l| l != 0.0) || wave.c_fixture.is_some_and(|c| c != 0.0) {
        bail!("a fixture with L_fixture or C_fixture is not played back");
    }
    Ok(edge)
}

/// Tables and supply of one column of a written model.
pub fn drive_of(model: &Model, column: usize) -> Result<Drive> {
    let c_comp = model.c_comp.context("the model has no C_comp")?;
    let range = model.voltage_range;
    Ok(Drive {
        iv: IvSet {
            pulldown: iv_column(model.pulldown.as_ref(), "[Pulldown]", column)?,
            pullup: iv_column(model.pullup.as_ref(), "[Pullup]", column)?,
            gnd_clamp: iv_column(model.gnd_clamp.as_ref(), "[GND Clamp]", column)?,
            power_clamp: iv_column(model.power_clamp.as_ref(), "[POWER Clamp]", column)?,
        },
        vddio: pick(range.typ, range.min, range.max, column)
            .context("[Voltage Range] has no value for the column")?,
        c_comp: pick(c_comp.typ, c_comp.min, c_comp.max, column)
            .context("C_comp has no value for the column")?,
    })
}

/// Coefficients of both edges of one column of a written 3-state model, each
/// solved on the union of its two tables' times.
pub fn model_coefficients(model: &Model, column: usize) -> Result<(Drive, [Coefficients; 2])> {
    if !model.model_type.eq_ignore_ascii_case("3-state") {
        bail!(
            "Model_type {} is not played back; only 3-state models have two waveforms an edge",
            model.model_type
        );
    }
    let drive = drive_of(model, column)?;
    let mut solved = Vec::new();
    for (name, waves) in [
        ("[Rising Waveform]", &model.rising),
        ("[Falling Waveform]", &model.falling),
    ] {
        if waves.len() != 2 {
            bail!(
                "{name} has {} tables, not one into each of two fixtures",
                waves.len()
            );
        }
        let edges = [
            fixture_edge(&waves[0], column)?,
            fixture_edge(&waves[1], column)?,
        ];
        let grid = union_grid(&[&edges[0], &edges[1]]);
        solved
            .push(solve(&drive, [&edges[0], &edges[1]], &grid).with_context(|| name.to_string())?);
    }
    let falling = solved.pop().expect("two edges");
    let rising = solved.pop().expect("two edges");
    Ok((drive, [rising, falling]))
}

// SPICE

fn spice(value: f64) -> String {
    format!("{value:e}")
}

fn pwl_rows(text: &mut String, rows: &[(f64, f64)]) {
    for chunk in rows.chunks(6) {
        text.push('+');
        for (x, y) in chunk {
            let _ = write!(text, " {}, {},", spice(*x), spice(*y));
        }
        text.push('\n');
    }
}

fn table_source(
    text: &mut String,
    name: &str,
    to: &str,
    scale: Option<&str>,
    control: &str,
    rows: &[(f64, f64)],
) {
    let factor = scale
        .map(|node| format!("v({node}) * "))
        .unwrap_or_default();
    let _ = writeln!(text, "b{name} pad {to} i = {factor}pwl({control},");
    pwl_rows(text, rows);
    // the last pair's comma closes into the parenthesis
    if text.ends_with(",\n") {
        text.truncate(text.len() - 2);
        text.push_str(")\n");
    }
}

/// Ku and Kd over a whole transient: the settled low state until `rise`, the
/// rising edge until `fall`, then the falling edge.
pub fn schedule(edges: &[Coefficients; 2], rise: f64, fall: f64) -> Result<[Vec<(f64, f64)>; 2]> {
    if !(rise > 0.0) || !(fall > rise) {
        bail!(
            "edges at {rise} s and {fall} s: the rising edge must come after 0 and before the falling one"
        );
    }
    let [rising, falling] = edges;
    let (up_low, down_low) = falling.last();
    let mut up = vec![(0.0, up_low)];
    let mut down = vec![(0.0, down_low)];
    for (start, coefficients, stop) in [(rise, rising, fall), (fall, falling, f64::INFINITY)] {
        for (k, &t) in coefficients.time.iter().enumerate() {
            let at = start + t;
            if at >= stop {
                break;
            }
            if at > up[up.len() - 1].0 {
                up.push((at, coefficients.up[k]));
                down.push((at, coefficients.down[k]));
            }
        }
    }
    Ok([up, down])
}

/// A subcircuit `name` with ports pad, vcc (the VDDIO rail of the pull-up
/// and power clamp) and gnd.
pub fn driver(
    name: &str,
    title: &str,
    drive: &Drive,
    edges: &[Coefficients; 2],
    rise: f64,
    fall: f64,
) -> Result<String> {
    drive.check()?;
    let [up, down] = schedule(edges, rise, fall)?;
    let mut text = String::new();
    let _ = writeln!(text, "* {title}");
    let _ = writeln!(
        text,
        "* VDDIO {} V, rising edge at {} s, falling edge at {} s",
        spice(drive.vddio),
        spice(rise),
        spice(fall)
    );
    let _ = writeln!(text, ".subckt {name} pad vcc gnd");
    for (node, rows) in [("ku", &up), ("kd", &down)] {
        let _ = writeln!(text, "v{node} {node} gnd pwl(");
        for chunk in rows.chunks(6) {
            text.push('+');
            for (t, k) in chunk {
                let _ = write!(text, " {} {}", spice(*t), spice(*k));
            }
            text.push('\n');
        }
        text.push_str("+ )\n");
    }
    table_source(
        &mut text,
        "pullup",
        "vcc",
        Some("ku"),
        "v(vcc,pad)",
        &drive.iv.pullup,
    );
    table_source(
        &mut text,
        "pulldown",
        "gnd",
        Some("kd"),
        "v(pad,gnd)",
        &drive.iv.pulldown,
    );
    table_source(
        &mut text,
        "power_clamp",
        "vcc",
        None,
        "v(vcc,pad)",
        &drive.iv.power_clamp,
    );
    table_source(
        &mut text,
        "gnd_clamp",
        "gnd",
        None,
        "v(pad,gnd)",
        &drive.iv.gnd_clamp,
    );
    let _ = writeln!(text, "ccomp pad gnd {}", spice(drive.c_comp));
    let _ = writeln!(text, ".ends {name}");
    Ok(text)
}

/// The driver of one column of a written model, with its edges at `rise` and `fall`.
pub fn model_driver(
    model: &Model,
    column: usize,
    rise: f64,
    fall: f64,
    source: &str,
) -> Result<String> {
    let (drive, edges) = model_coefficients(model, column)?;
    let name = format!("{}_{}", model.name, COLUMN_NAMES[column]).to_lowercase();
    driver(
        &name,
        &format!(
            "pad-tables playback driver of {}, {} column, from {source}",
            model.name, COLUMN_NAMES[column]
        ),
        &drive,
        &edges,
        rise,
        fall,
    )
}

#[cfg(test)]
mod tests;
