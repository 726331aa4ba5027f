// SVG line plots of the I-V tables for the build report

use anyhow::{Result, bail};
use std::fmt::Write;

const WIDTH: f64 = 800.0;
const HEIGHT: f64 = 500.0;
const FRAME_LEFT: f64 = 80.0;
const FRAME_RIGHT: f64 = 620.0;
const FRAME_TOP: f64 = 40.0;
const FRAME_BOTTOM: f64 = 440.0;
const LEGEND_LEFT: f64 = 640.0;
const LEGEND_PITCH: f64 = 18.0;

const MAX_TICKS: i64 = 8;
const RUN_WIDTH: f64 = 1.0;
const COLUMN_WIDTH: f64 = 2.5;

const PALETTE: [&str; 10] = [
    "#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f",
    "#bcbd22", "#17becf",
];

/// Dash patterns of the Column series of one group, in their order.
const DASHES: [&str; 3] = ["", "8 4", "2 3"];

const PREFIXES: [(i32, &str); 9] = [
    (-15, "f"),
    (-12, "p"),
    (-9, "n"),
    (-6, "u"),
    (-3, "m"),
    (0, ""),
    (3, "k"),
    (6, "M"),
    (9, "G"),
];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stroke {
    /// One (corner, temperature, supply) run, drawn thin
    Run,
    /// An envelope column (typ, min or max), drawn thick
    Column,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Series {
    pub label: String,
    /// Picks the colour; the corner name, or "envelope" for the columns
    pub group: String,
    pub stroke: Stroke,
    pub points: Vec<(f64, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plot {
    pub title: String,
    pub x_label: String,
    pub y_label: String,
    pub series: Vec<Series>,
}

/// Span of one axis and its ticks, which are `index * step` for
/// `first..=last`.
#[derive(Debug, Clone, PartialEq)]
struct Axis {
    first: i64,
    last: i64,
    step: f64,
    step_exponent: i32,
}

impl Axis {
    fn low(&self) -> f64 {
        self.first as f64 * self.step
    }

    fn high(&self) -> f64 {
        self.last as f64 * self.step
    }

    fn ticks(&self) -> Vec<f64> {
        (self.first..=self.last)
            .map(|index| index as f64 * self.step)
            .collect()
    }

    /// Tick labels with one SI prefix for the whole axis, chosen by its
    /// largest tick.
    fn labels(&self) -> Vec<String> {
        let largest = self.low().abs().max(self.high().abs());
        let exponent = ((largest.log10() / 3.0 + 1e-9).floor() as i32 * 3).clamp(-15, 9);
        let prefix = PREFIXES
            .iter()
            .find(|(power, _)| *power == exponent)
            .map_or("", |(_, prefix)| prefix);
        let scale = power_of_ten(exponent);
        let decimals = (exponent - self.step_exponent).max(0) as usize;
        self.ticks()
            .into_iter()
            .map(|value| {
                if value == 0.0 {
                    "0".to_string()
                } else {
                    format!("{:.*}{prefix}", decimals, value / scale)
                }
            })
            .collect()
    }
}

/// Renders the plot as a standalone SVG document of fixed size.
pub fn svg(plot: &Plot) -> Result<String> {
    check(plot)?;

    // Axes
    let (x_low, x_high) = extent(plot, |point| point.0);
    let (y_low, y_high) = extent(plot, |point| point.1);
    if is_flat(x_low, x_high) {
        bail!(
            "plot {}: every point has {} = {x_low}, so there is no span to draw",
            plot.title,
            plot.x_label
        );
    }
    let (y_low, y_high) = if is_flat(y_low, y_high) {
        pad(y_low)
    } else {
        (y_low, y_high)
    };
    let x_axis = axis(x_low, x_high)?;
    let y_axis = axis(y_low, y_high)?;
    let to_x = |value: f64| {
        FRAME_LEFT
            + (value - x_axis.low()) / (x_axis.high() - x_axis.low()) * (FRAME_RIGHT - FRAME_LEFT)
    };
    let to_y = |value: f64| {
        FRAME_BOTTOM
            - (value - y_axis.low()) / (y_axis.high() - y_axis.low()) * (FRAME_BOTTOM - FRAME_TOP)
    };

    // Colours and dashes
    let groups = groups(plot);
    let colour = |group: &str| {
        let index = groups.iter().position(|name| name == group).unwrap_or(0);
        PALETTE[index % PALETTE.len()]
    };
    let dashes: Vec<&str> = plot
        .series
        .iter()
        .enumerate()
        .map(|(index, series)| {
            let earlier = plot.series[..index]
                .iter()
                .filter(|other| other.stroke == Stroke::Column && other.group == series.group)
                .count();
            match series.stroke {
                Stroke::Run => "",
                Stroke::Column => DASHES[earlier % DASHES.len()],
            }
        })
        .collect();

    // Header and title
    let mut text = String::new();
    writeln!(
        text,
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">"#
    )?;
    writeln!(
        text,
        r#"<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>"#
    )?;
    writeln!(
        text,
        r#"<text x="{}" y="24" font-size="16" text-anchor="middle">{}</text>"#,
        number((FRAME_LEFT + FRAME_RIGHT) / 2.0),
        escape(&plot.title)
    )?;

    // Grid
    writeln!(text, r##"<g stroke="#dddddd" stroke-width="1">"##)?;
    for tick in x_axis.ticks() {
        let x = number(to_x(tick));
        writeln!(
            text,
            r#"<line x1="{x}" y1="{}" x2="{x}" y2="{}"/>"#,
            number(FRAME_TOP),
            number(FRAME_BOTTOM)
        )?;
    }
    for tick in y_axis.ticks() {
        let y = number(to_y(tick));
        writeln!(
            text,
            r#"<line x1="{}" y1="{y}" x2="{}" y2="{y}"/>"#,
            number(FRAME_LEFT),
            number(FRAME_RIGHT)
        )?;
    }
    writeln!(text, "</g>")?;

    // Tick labels and axis labels
    writeln!(text, r#"<g text-anchor="middle">"#)?;
    for (tick, label) in x_axis.ticks().into_iter().zip(x_axis.labels()) {
        writeln!(
            text,
            r#"<text x="{}" y="{}">{}</text>"#,
            number(to_x(tick)),
            number(FRAME_BOTTOM + 18.0),
            escape(&label)
        )?;
    }
    writeln!(
        text,
        r#"<text x="{}" y="{}" font-size="14">{}</text>"#,
        number((FRAME_LEFT + FRAME_RIGHT) / 2.0),
        number(FRAME_BOTTOM + 45.0),
        escape(&plot.x_label)
    )?;
    writeln!(
        text,
        r#"<text transform="translate(20 {}) rotate(-90)" font-size="14">{}</text>"#,
        number((FRAME_TOP + FRAME_BOTTOM) / 2.0),
        escape(&plot.y_label)
    )?;
    writeln!(text, "</g>")?;
    writeln!(text, r#"<g text-anchor="end">"#)?;
    for (tick, label) in y_axis.ticks().into_iter().zip(y_axis.labels()) {
        writeln!(
            text,
            r#"<text x="{}" y="{}">{}</text>"#,
            number(FRAME_LEFT - 8.0),
            number(to_y(tick) + 4.0),
            escape(&label)
        )?;
    }
    writeln!(text, "</g>")?;

    // Curves
    // Runs go first so that the columns stay on top wherever they overlap.
    writeln!(text, r#"<g fill="none" stroke-linejoin="round">"#)?;
    for stroke in [Stroke::Run, Stroke::Column] {
        for (series, dash) in plot.series.iter().zip(&dashes) {
            if series.stroke != stroke {
                continue;
            }
            let points: Vec<String> = series
                .points
                .iter()
                .map(|&(x, y)| format!("{},{}", number(to_x(x)), number(to_y(y))))
                .collect();
            writeln!(
                text,
                r#"<polyline stroke="{}"{} points="{}"/>"#,
                colour(&series.group),
                stroke_style(stroke, dash),
                points.join(" ")
            )?;
        }
    }
    writeln!(text, "</g>")?;

    // Frame
    writeln!(
        text,
        r#"<rect x="{}" y="{}" width="{}" height="{}" fill="none" stroke="black"/>"#,
        number(FRAME_LEFT),
        number(FRAME_TOP),
        number(FRAME_RIGHT - FRAME_LEFT),
        number(FRAME_BOTTOM - FRAME_TOP)
    )?;

    // Legend
    let mut entries: Vec<(String, &str, Stroke, &str)> = groups
        .iter()
        .filter(|group| {
            plot.series
                .iter()
                .any(|series| series.stroke == Stroke::Run && &series.group == *group)
        })
        .map(|group| (group.clone(), colour(group), Stroke::Run, ""))
        .collect();
    for (series, dash) in plot.series.iter().zip(&dashes) {
        if series.stroke == Stroke::Column {
            entries.push((
                series.label.clone(),
                colour(&series.group),
                Stroke::Column,
                dash,
            ));
        }
    }
    writeln!(text, r#"<g fill="none">"#)?;
    for (index, (name, colour, stroke, dash)) in entries.iter().enumerate() {
        let y = FRAME_TOP + 10.0 + index as f64 * LEGEND_PITCH;
        writeln!(
            text,
            r#"<line x1="{}" y1="{}" x2="{}" y2="{}" stroke="{colour}"{}/>"#,
            number(LEGEND_LEFT),
            number(y),
            number(LEGEND_LEFT + 24.0),
            number(y),
            stroke_style(*stroke, dash)
        )?;
        writeln!(
            text,
            r#"<text x="{}" y="{}" fill="black">{}</text>"#,
            number(LEGEND_LEFT + 30.0),
            number(y + 4.0),
            escape(name)
        )?;
    }
    writeln!(text, "</g>")?;
    writeln!(text, "</svg>")?;
    Ok(text)
}

fn check(plot: &Plot) -> Result<()> {
    if plot.series.is_empty() {
        bail!("plot {}: no series to draw", plot.title);
    }
    for series in &plot.series {
        if series.group.is_empty() {
            bail!("plot {}: series {} has no group", plot.title, series.label);
        }
        if series.stroke == Stroke::Column && series.label.is_empty() {
            bail!(
                "plot {}: a column of group {} has no label",
                plot.title,
                series.group
            );
        }
        if series.points.len() < 2 {
            bail!(
                "plot {}: series {} has {} points, at least 2 are needed",
                plot.title,
                series.label,
                series.points.len()
            );
        }
        if let Some((index, (x, y))) = series
            .points
            .iter()
            .enumerate()
            .find(|(_, (x, y))| !x.is_finite() || !y.is_finite())
        {
            bail!(
                "plot {}: series {} point {index} is ({x}, {y})",
                plot.title,
                series.label
            );
        }
    }
    Ok(())
}

fn extent(plot: &Plot, coordinate: impl Fn(&(f64, f64)) -> f64) -> (f64, f64) {
    plot.series
        .iter()
        .flat_map(|series| series.points.iter().map(&coordinate))
        .fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| {
            (low.min(value), high.max(value))
        })
}

/// A span below a part in 10^12 of the values has no usable ticks.
fn is_flat(low: f64, high: f64) -> bool {
    high - low <= 1e-12 * low.abs().max(high.abs())
}

/// A flat current is a real result, such as a clamp that never conducts, so
/// it gets a span around its value instead of an error.
fn pad(value: f64) -> (f64, f64) {
    let half = if value == 0.0 { 1.0 } else { 0.1 * value.abs() };
    (value - half, value + half)
}

/// Smallest step of 1, 2 or 5 x 10^n whose ticks cover `low..=high` in at
/// most `MAX_TICKS` ticks.
fn axis(low: f64, high: f64) -> Result<Axis> {
    let mut step_exponent = ((high - low) / MAX_TICKS as f64).log10().floor() as i32;
    while step_exponent < 308 {
        for mantissa in [1.0, 2.0, 5.0] {
            let step = mantissa * power_of_ten(step_exponent);

            // Allow for rounding in the division, so that -0.05 on a 0.05 step
            // does not open a tick below it.
            let first = (low / step + 1e-9).floor();
            let last = (high / step - 1e-9).ceil();
            if last - first < MAX_TICKS as f64 && last > first {
                return Ok(Axis {
                    first: first as i64,
                    last: last as i64,
                    step,
                    step_exponent,
                });
            }
        }
        step_exponent += 1;
    }
    bail!("no ticks fit the span {low} to {high}")
}

/// Exact for whole powers, where `10f64.powi` of a negative power is not.
fn power_of_ten(exponent: i32) -> f64 {
    if exponent < 0 {
        1.0 / 10f64.powi(-exponent)
    } else {
        10f64.powi(exponent)
    }
}

fn stroke_style(stroke: Stroke, dash: &str) -> String {
    match stroke {
        Stroke::Run => format!(
            r#" stroke-width="{}" stroke-opacity="0.6""#,
            number(RUN_WIDTH)
        ),
        Stroke::Column if dash.is_empty() => {
            format!(r#" stroke-width="{}""#, number(COLUMN_WIDTH))
        }
        Stroke::Column => format!(
            r#" stroke-width="{}" stroke-dasharray="{dash}""#,
            number(COLUMN_WIDTH)
        ),
    }
}

fn number(value: f64) -> String {
    let text = format!("{value:.2}");
    if text == "-0.00" {
        "0.00".to_string()
    } else {
        text
    }
}

fn escape(text: &str) -> String {
    let mut escaped = String::with_capacity(text.len());
    for character in text.chars() {
        match character {
            '&' => escaped.push_str("&amp;"),
            '<' => escaped.push_str("&lt;"),
            '>' => escaped.push_str("&gt;"),
            '"' => escaped.push_str("&quot;"),
            '\'' => escaped.push_str("&apos;"),
            other => escaped.push(other),
        }
    }
    escaped
}

/// Every group in order of first appearance, which fixes its colour.
fn groups(plot: &Plot) -> Vec<String> {
    let mut groups: Vec<String> = Vec::new();
    for series in &plot.series {
        if !groups.contains(&series.group) {
            groups.push(series.group.clone());
        }
    }
    groups
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(corner: &str, points: Vec<(f64, f64)>) -> Series {
        Series {
            label: format!("{corner} 25C 3.3V"),
            group: corner.to_string(),
            stroke: Stroke::Run,
            points,
        }
    }

    fn column(label: &str, points: Vec<(f64, f64)>) -> Series {
        Series {
            label: label.to_string(),
            group: "envelope".to_string(),
            stroke: Stroke::Column,
            points,
        }
    }

    fn pulldown(series: Vec<Series>) -> Plot {
        Plot {
            title: "Pulldown".to_string(),
            x_label: "Pad voltage (V)".to_string(),
            y_label: "Current into pin (A)".to_string(),
            series,
        }
    }

    fn sample() -> Plot {
        let line = |slope: f64| vec![(-3.3, -3.3 * slope), (0.0, 0.0), (6.6, 6.6 * slope)];
        pulldown(vec![
            run("tt", line(0.010)),
            run("ss", line(0.006)),
            run("tt", line(0.011)),
            run("ff", line(0.015)),
            column("typ", line(0.010)),
            column("min", line(0.006)),
            column("max", line(0.015)),
        ])
    }

    #[test]
    fn one_polyline_per_series() {
        let text = svg(&sample()).unwrap();
        assert_eq!(text.matches("<polyline").count(), 7);
    }

    #[test]
    fn same_input_same_text() {
        assert_eq!(svg(&sample()).unwrap(), svg(&sample()).unwrap());
    }

    #[test]
    fn ticks_are_nice_and_cover_the_range() {
        for (low, high) in [(-3.6, 7.2), (-0.05, 0.12), (2e-6, 3.1e-6), (0.0, 1.0)] {
            let axis = axis(low, high).unwrap();
            let ticks = axis.ticks();
            assert!((4..=8).contains(&ticks.len()), "{low}..{high}: {ticks:?}");
            assert!(ticks[0] <= low + 1e-12 && *ticks.last().unwrap() >= high - 1e-12);
            let mantissa = axis.step / power_of_ten(axis.step_exponent);
            assert!(
                [1.0, 2.0, 5.0]
                    .iter()
                    .any(|nice| (mantissa - nice).abs() < 1e-9),
                "{low}..{high}: step {}",
                axis.step
            );
        }
        assert_eq!(
            axis(-3.6, 7.2).unwrap().ticks(),
            [-4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0]
        );
        assert_eq!(
            axis(-0.05, 0.12).unwrap().labels(),
            ["-50m", "0", "50m", "100m", "150m"]
        );
        assert_eq!(
            axis(0.0, 1.6).unwrap().labels(),
            ["0", "0.5", "1.0", "1.5", "2.0"]
        );
    }

    #[test]
    fn garbled_input_fails() {
        let mut plot = sample();
        plot.series[2].points[1].1 = f64::NAN;
        assert!(svg(&plot).is_err());

        let mut plot = sample();
        plot.series[0].points[0].0 = f64::INFINITY;
        assert!(svg(&plot).is_err());

        let mut plot = sample();
        plot.series[1].points.clear();
        assert!(svg(&plot).is_err());

        let mut plot = sample();
        plot.series[1].points.truncate(1);
        assert!(svg(&plot).is_err());

        assert!(svg(&pulldown(Vec::new())).is_err());

        let flat = pulldown(vec![run("tt", vec![(1.0, 0.0), (1.0, 0.1)])]);
        assert!(svg(&flat).is_err());
    }

    #[test]
    fn flat_current_is_padded() {
        let plot = pulldown(vec![run("tt", vec![(0.0, 0.0), (3.3, 0.0)])]);
        assert!(svg(&plot).unwrap().contains(">-1.0</text>"));
    }

    #[test]
    fn text_is_escaped() {
        let mut plot = sample();
        plot.title = r#"<Pulldown> & "ss" 'cold'"#.to_string();
        let text = svg(&plot).unwrap();
        assert!(text.contains("&lt;Pulldown&gt; &amp; &quot;ss&quot; &apos;cold&apos;"));
        assert!(!text.contains("<Pulldown>"));
    }

    #[test]
    fn legend_lists_each_group_once() {
        let text = svg(&sample()).unwrap();
        assert_eq!(text.matches(">tt</text>").count(), 1);
        assert_eq!(text.matches(">ss</text>").count(), 1);
        assert_eq!(text.matches(">typ</text>").count(), 1);
        assert_eq!(text.matches(">max</text>").count(), 1);
    }
}
