// Deck rendering from the SPICE templates

use crate::config::{Mode, Point, Request, WaveformSettings};
use crate::run::kit::{Kit, PAD_CELL, PREPARED_NAME};
use crate::run::pool::Job;
use anyhow::{Result, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const PAD_TEMPLATE: &str = include_str!("../../templates/pad.sp");
pub const RAMPS_TEMPLATE: &str = include_str!("../../templates/pad_ramps.sp");
pub const WAVEFORM_TEMPLATE: &str = include_str!("../../templates/pad_waveform.sp");
pub const CAPACITANCE_TEMPLATE: &str = include_str!("../../templates/pad_capacitance.sp");

/// ngspice's own reltol and trtol, which the ramps and the C_comp step have
/// always run at; the transients set the request's.
pub const DEFAULT_RELTOL: f64 = 1e-3;
pub const DEFAULT_TRTOL: f64 = 7.0;

/// Replaces every `{{name}}`; a missing value or a name left over is an error.
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len());
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let Some(length) = rest[start..].find("}}") else {
            bail!("unclosed placeholder in template")
        };
        let name = &rest[start + 2..start + length];
        match values.get(name) {
            Some(value) => out.push_str(value),
            None => bail!("template placeholder {{{{{name}}}}} has no value"),
        }
        rest = &rest[start + length + 2..];
    }
    out.push_str(rest);
    Ok(out)
}

/// PAD ramp of an I-V point. Every column of a table shares the rows of the
/// span -top to 2 top, where top is the request's largest supply, so a point
/// at a lower supply ramps from VDDIO - 2 top to give its pull-up and power
/// clamp (VDDIO - PAD) there too.
pub fn pad_span(vddio: f64, top: f64) -> (f64, f64) {
    (vddio - 2.0 * top, 2.0 * top)
}

/// Output files of point `index` of an I-V deck.
pub fn iv_outputs(index: usize) -> [String; 3] {
    [
        format!("off_{index}.txt"),
        format!("low_{index}.txt"),
        format!("high_{index}.txt"),
    ]
}

pub fn level(bit: u8, vccd: f64) -> String {
    if bit == 1 {
        number(vccd)
    } else {
        "0".to_string()
    }
}

/// Shortest text that reads back as the same f64.
pub fn number(value: f64) -> String {
    format!("{value:e}")
}

/// Placeholders that every deck header shares: cell, library, supplies and mode pins.
pub fn header_values(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
) -> Result<BTreeMap<&'static str, String>> {
    kit.check_corner(corner)?;
    if points.is_empty() {
        bail!("a deck needs at least one point");
    }
    Ok(BTreeMap::from([
        ("cell", PAD_CELL.to_string()),
        ("mode", mode.name.to_string()),
        ("corner", corner.to_string()),
        ("library", kit.library.display().to_string()),
        ("netlist", format!("../../netlist/{PREPARED_NAME}")),
        ("vddio", number(points[0].vddio)),
        ("vccd", number(request.vccd)),
        ("dm2", level(mode.dm[0], request.vccd)),
        ("dm1", level(mode.dm[1], request.vccd)),
        ("dm0", level(mode.dm[2], request.vccd)),
        ("slow", level(mode.slow, request.vccd)),
    ]))
}

/// PAD ramp of one point of an I-V deck: from `start` to `stop` volts in
/// `points` - 1 steps of ngspice's largest time step.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RampSpan {
    pub start: f64,
    pub stop: f64,
    pub points: usize,
}

impl RampSpan {
    /// The request's ramp: the sweep's point count over `span`.
    pub fn of_sweep(request: &Request, (start, stop): (f64, f64)) -> RampSpan {
        RampSpan {
            start,
            stop,
            points: request.sweep.dense_points,
        }
    }

    /// A ramp over `span` in steps of at most `step` volts.
    pub fn stepped((start, stop): (f64, f64), step: f64) -> Result<RampSpan> {
        let width = stop - start;
        if !(width > 0.0 && width.is_finite() && step > 0.0 && step.is_finite()) {
            bail!("ramp from {start} to {stop} V in steps of {step} V does not ascend");
        }
        // A whole number of steps gets no extra one from rounding
        let steps = ((width / step * (1.0 - 1e-12)).ceil() as usize).max(1);
        Ok(RampSpan {
            start,
            stop,
            points: steps + 1,
        })
    }
}

// Fixtures and transient window

/// R_fixture from PAD to VSSIO or to VDDIO.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fixture {
    Vssio,
    Vddio,
}

impl Fixture {
    pub fn name(self) -> &'static str {
        match self {
            Fixture::Vssio => "vssio",
            Fixture::Vddio => "vddio",
        }
    }

    pub fn voltage(self, vddio: f64) -> f64 {
        match self {
            Fixture::Vssio => 0.0,
            Fixture::Vddio => vddio,
        }
    }
}

/// The waveform fixtures of a Model_type. An Open_sink pad has no swing into
/// a load to VSSIO, nor an Open_source pad into a load to VDDIO.
pub fn fixtures(model_type: &str) -> Result<&'static [Fixture]> {
    match model_type {
        "3-state" | "I/O" | "Output" => Ok(&[Fixture::Vssio, Fixture::Vddio]),
        "Open_sink" | "Open_drain" | "I/O_open_sink" | "I/O_open_drain" => Ok(&[Fixture::Vddio]),
        "Open_source" | "I/O_open_source" => Ok(&[Fixture::Vssio]),
        other => bail!("Model_type {other} has no waveform fixtures"),
    }
}

/// Input edge times of a window. Each edge's table starts at the 50 % point
/// of its OUT ramp and runs for half the window.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub lead: f64,
    pub edge: f64,
    pub half: f64,
}

impl Window {
    pub fn new(settings: &WaveformSettings, doublings: usize) -> Self {
        Window {
            lead: settings.lead,
            edge: settings.edge,
            half: settings.half_window * f64::powi(2.0, doublings as i32),
        }
    }

    pub fn rise_zero(&self) -> f64 {
        self.lead + self.edge / 2.0
    }

    pub fn fall_zero(&self) -> f64 {
        self.rise_zero() + self.half
    }

    pub fn stop(&self) -> f64 {
        self.fall_zero() + self.half
    }
}

// Pad decks

pub fn waveform_outputs(index: usize, fixtures: &[Fixture]) -> Vec<String> {
    fixtures
        .iter()
        .flat_map(|fixture| {
            [
                format!("high_{index}_{}.txt", fixture.name()),
                format!("wave_{index}_{}.txt", fixture.name()),
            ]
        })
        .collect()
}

pub fn capacitance_output(index: usize) -> String {
    format!("cap_{index}.txt")
}

/// What a pad deck runs at each of its points: the PAD ramps of the I-V
/// tables, both edges into every fixture of the mode, and the C_comp step.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Analyses {
    /// One ramp span a point
    pub ramps: Option<Vec<RampSpan>>,
    pub window: Option<Window>,
    pub capacitance: bool,
}

impl Analyses {
    /// The ramps alone.
    pub fn ramps(spans: Vec<RampSpan>) -> Self {
        Analyses {
            ramps: Some(spans),
            ..Analyses::default()
        }
    }

    /// The transients alone.
    pub fn waveforms(window: &Window) -> Self {
        Analyses {
            window: Some(*window),
            ..Analyses::default()
        }
    }

    /// The C_comp step alone.
    pub fn capacitance() -> Self {
        Analyses {
            capacitance: true,
            ..Analyses::default()
        }
    }

    /// Every analysis, with the request's ramp at each point.
    pub fn all(request: &Request, points: &[Point], window: &Window) -> Self {
        Analyses {
            ramps: Some(sweep_spans(request, points)),
            window: Some(*window),
            capacitance: true,
        }
    }

    /// Files that a deck of `points` points writes.
    pub fn outputs(&self, mode: &Mode, points: usize) -> Result<Vec<String>> {
        let fixtures = match self.window {
            Some(_) => fixtures(mode.model_type)?,
            None => &[],
        };
        let mut outputs = Vec::new();
        for index in 0..points {
            if self.ramps.is_some() {
                outputs.extend(iv_outputs(index));
            }
            outputs.extend(waveform_outputs(index, fixtures));
            if self.capacitance {
                outputs.push(capacitance_output(index));
            }
        }
        Ok(outputs)
    }
}

/// The request's ramp of each point.
pub fn sweep_spans(request: &Request, points: &[Point]) -> Vec<RampSpan> {
    points
        .iter()
        .map(|point| RampSpan::of_sweep(request, pad_span(point.vddio, request.vddio.top())))
        .collect()
}

fn check_spans(points: &[Point], spans: &[RampSpan]) -> Result<()> {
    if spans.len() != points.len() || spans.is_empty() {
        bail!("{} points but {} ramp spans", points.len(), spans.len());
    }
    if let Some(span) = spans.iter().find(|span| {
        !(span.start.is_finite() && span.stop.is_finite() && span.start < span.stop)
            || span.points < 2
    }) {
        bail!(
            "ramp from {} to {} V in {} points does not ascend",
            span.start,
            span.stop,
            span.points
        );
    }
    Ok(())
}

/// One deck of one corner and mode that loads the library and the pad once
/// and runs `analyses` at each of `points` in turn.
pub fn pad_deck(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    analyses: &Analyses,
) -> Result<String> {
    let mut values = header_values(kit, request, corner, mode, points)?;
    if let Some(spans) = &analyses.ramps {
        check_spans(points, spans)?;
    }
    if *analyses == Analyses::default() {
        bail!("a deck needs at least one analysis");
    }
    let tolerances =
        |reltol: f64, trtol: f64| [("reltol", number(reltol)), ("trtol", number(trtol))];
    let defaults = tolerances(DEFAULT_RELTOL, DEFAULT_TRTOL);

    let mut blocks = String::new();
    for (index, point) in points.iter().enumerate() {
        let common = [
            ("index", index.to_string()),
            ("vddio", number(point.vddio)),
            ("temp", number(point.temp)),
            ("vccd", number(request.vccd)),
        ];

        // Ramps
        if let Some(spans) = &analyses.ramps {
            let span = spans[index];
            let mut values = BTreeMap::from(common.clone());
            values.extend(defaults.clone());
            values.extend([
                ("ramp_start", number(span.start)),
                ("ramp_stop", number(span.stop)),
                ("ramp_width", number(span.stop - span.start)),
                (
                    "step",
                    number(request.sweep.ramp_time / (span.points - 1) as f64),
                ),
                ("ramp_time", number(request.sweep.ramp_time)),
            ]);
            blocks.push_str(&render(RAMPS_TEMPLATE, &values)?);
            blocks.push('\n');
        }

        // Transients
        if let Some(window) = &analyses.window {
            let settings = &request.waveform;
            for fixture in fixtures(mode.model_type)? {
                let mut values = BTreeMap::from(common.clone());
                values.extend(tolerances(settings.reltol, settings.trtol));
                values.extend([
                    ("fixture", fixture.name().to_string()),
                    ("v_fixture", number(fixture.voltage(point.vddio))),
                    ("r_fixture", number(settings.r_fixture)),
                    ("rise_start", number(window.lead)),
                    ("rise_end", number(window.lead + window.edge)),
                    ("fall_start", number(window.lead + window.half)),
                    ("fall_end", number(window.lead + window.half + window.edge)),
                    ("step", number(settings.tmax)),
                    ("stop", number(window.stop())),
                    ("tmax", number(settings.tmax)),
                ]);
                blocks.push_str(&render(WAVEFORM_TEMPLATE, &values)?);
                blocks.push('\n');
            }
        }

        // C_comp step
        if analyses.capacitance {
            let settings = &request.capacitance;
            let lead = settings.edge;
            let mut values = BTreeMap::from(common.clone());
            values.extend(defaults.clone());
            values.extend([
                ("half_vddio", number(0.5 * point.vddio)),
                ("step_size", number(settings.step)),
                ("step_start", number(lead)),
                ("step_end", number(lead + settings.edge)),
                ("step", number(settings.tmax)),
                ("stop", number(lead + settings.edge + settings.window)),
                ("tmax", number(settings.tmax)),
            ]);
            blocks.push_str(&render(CAPACITANCE_TEMPLATE, &values)?);
            blocks.push('\n');
        }
    }

    values.extend([
        ("ramp_time", number(request.sweep.ramp_time)),
        ("points", blocks),
    ]);
    render(PAD_TEMPLATE, &values)
}

/// The ramps alone, each point over its own span.
pub fn iv_deck(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    spans: &[RampSpan],
) -> Result<String> {
    pad_deck(
        kit,
        request,
        corner,
        mode,
        points,
        &Analyses::ramps(spans.to_vec()),
    )
}

// Pool jobs

/// Files whose contents enter a deck's cache key: the netlist and the library section.
pub fn deck_inputs(kit: &Kit, corner: &str, netlist: &Path) -> Result<Vec<PathBuf>> {
    let mut inputs = vec![netlist.to_path_buf()];
    inputs.extend(kit.section_files(corner)?);
    Ok(inputs)
}

/// A pad deck as a pool job.
#[allow(clippy::too_many_arguments)]
pub fn pad_job(
    name: &str,
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    analyses: &Analyses,
    netlist: &Path,
) -> Result<Job> {
    Ok(Job {
        name: format!("{name}-{corner}-{}", mode.name),
        deck: pad_deck(kit, request, corner, mode, points, analyses)?,
        inputs: deck_inputs(kit, corner, netlist)?,
        outputs: analyses.outputs(mode, points.len())?,
    })
}

/// Every analysis of one corner and mode at the request's ramps.
pub fn corner_job(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    window: &Window,
    netlist: &Path,
) -> Result<Job> {
    let analyses = Analyses::all(request, points, window);
    pad_job(
        "pad", kit, request, corner, mode, points, &analyses, netlist,
    )
}

/// The request's ramps alone.
pub fn iv_job(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    netlist: &Path,
) -> Result<Job> {
    let analyses = Analyses::ramps(sweep_spans(request, points));
    pad_job("iv", kit, request, corner, mode, points, &analyses, netlist)
}

/// The transients alone, as the window doubling runs them again.
pub fn waveform_job(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    window: &Window,
    netlist: &Path,
) -> Result<Job> {
    let analyses = Analyses::waveforms(window);
    pad_job(
        "waveform", kit, request, corner, mode, points, &analyses, netlist,
    )
}

/// The C_comp step alone.
pub fn capacitance_job(
    kit: &Kit,
    request: &Request,
    corner: &str,
    mode: &Mode,
    points: &[Point],
    netlist: &Path,
) -> Result<Job> {
    let analyses = Analyses::capacitance();
    pad_job(
        "capacitance",
        kit,
        request,
        corner,
        mode,
        points,
        &analyses,
        netlist,
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_fills_and_rejects() {
        let values = BTreeMap::from([("a", "1".to_string())]);
        assert_eq!(render("x {{a}} {v}", &values).unwrap(), "x 1 {v}");
        assert!(render("{{b}}", &values).is_err());
        assert!(render("{{a", &values).is_err());
    }

    #[test]
    fn stepped_ramp_keeps_within_its_step() {
        let ramp = RampSpan::stepped((-6.0, 3.3), 0.04).unwrap();
        // 232.5 steps round up to 233
        assert_eq!(ramp.points, 234);
        assert_eq!((ramp.start, ramp.stop), (-6.0, 3.3));
        let whole = RampSpan::stepped((0.0, 1.5), 0.01).unwrap();
        assert_eq!(whole.points, 151);
        for (span, step) in [
            ((0.0, 0.0), 0.01),
            ((1.0, 0.0), 0.01),
            ((0.0, 1.0), 0.0),
            ((0.0, f64::NAN), 0.01),
            ((0.0, 1.0), f64::INFINITY),
        ] {
            assert!(RampSpan::stepped(span, step).is_err(), "{span:?} {step}");
        }
    }

    #[test]
    fn templates_have_no_stray_placeholders() {
        for template in [
            PAD_TEMPLATE,
            RAMPS_TEMPLATE,
            WAVEFORM_TEMPLATE,
            CAPACITANCE_TEMPLATE,
        ] {
            let names: Vec<&str> = template
                .split("{{")
                .skip(1)
                .map(|s| s.split("}}").next().unwrap())
                .collect();
            assert!(names.iter().all(|n| {
                n.chars()
                    .all(|c| c.is_ascii_lowercase() || c == '_' || c.is_ascii_digit())
            }));
        }
    }

    #[test]
    fn fixtures_follow_the_model_type() {
        assert_eq!(
            fixtures("3-state").unwrap(),
            [Fixture::Vssio, Fixture::Vddio]
        );
        assert_eq!(fixtures("Open_sink").unwrap(), [Fixture::Vddio]);
        assert_eq!(fixtures("Open_source").unwrap(), [Fixture::Vssio]);
        assert!(fixtures("Input").is_err());
    }
}
