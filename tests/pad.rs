// Kit, netlist preparation and deck bias against the pad itself

use pad_tables::build::Tables;
use pad_tables::config::{DEFAULT_REQUEST, Point, Request, mode};
use pad_tables::run::deck::{
    Analyses, RampSpan, Window, capacitance_job, deck_inputs, iv_deck, iv_job, iv_outputs,
    pad_deck, pad_span,
};
use pad_tables::run::kit::{Kit, prepare_netlist};
use pad_tables::run::pool::{Job, Pool, SPICEINIT};
use pad_tables::surrogate::ramp_span;
use pad_tables::surrogate::represent::{Axis, Levels, decode, encode, falling_levels, level_sign};
use pad_tables::tables::iv::{
    Curve, IvRamps, Kind, Ramp, clip, dense_curve, full_scale, interpolate, ramps_of,
};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set for the pad tests"))
}

fn kit() -> Kit {
    Kit::open(Some(&pdk_root()), "sky130A").unwrap()
}

/// The default request on a 3x coarser ramp at the same ramp rate.
fn coarse_request() -> Request {
    let mut request = Request::parse(DEFAULT_REQUEST).unwrap();
    request.sweep.dense_points = 133;
    request.sweep.ramp_time = 396e-6;
    request.sweep.start_rows = 12;
    request.sweep.max_rows = 34;
    request
}

const POINTS: usize = 133;

/// tt ramps at (3.3 V, 25 C) then (3.3 V, 125 C) in one deck, and 125 C alone.
fn ramps() -> &'static (IvRamps, IvRamps, IvRamps) {
    static RAMPS: OnceLock<(IvRamps, IvRamps, IvRamps)> = OnceLock::new();
    RAMPS.get_or_init(|| {
        let kit = kit();
        let request = coarse_request();
        let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pad-ramps");
        let netlist = kit.write_prepared(&build).unwrap();
        let strong = mode("strong_fast").unwrap();
        let both = [
            Point {
                vddio: 3.3,
                temp: 25.0,
            },
            Point {
                vddio: 3.3,
                temp: 125.0,
            },
        ];
        let jobs = [
            iv_job(&kit, &request, "tt", &strong, &both, &netlist).unwrap(),
            iv_job(&kit, &request, "tt", &strong, &both[1..], &netlist).unwrap(),
        ];
        let results = Pool::new(&build, 2, "ngspice").unwrap().run(&jobs).unwrap();
        (
            ramps_of(&results[0], 0, 3.3, span(&request)).unwrap(),
            ramps_of(&results[0], 1, 3.3, span(&request)).unwrap(),
            ramps_of(&results[1], 0, 3.3, span(&request)).unwrap(),
        )
    })
}

fn span(request: &Request) -> RampSpan {
    RampSpan {
        points: POINTS,
        ..RampSpan::of_sweep(request, pad_span(3.3, request.vddio.top()))
    }
}

fn at(ramp: &Ramp, voltage: f64) -> f64 {
    interpolate(
        &Curve {
            voltage: ramp.pad.clone(),
            current: ramp.current.clone(),
        },
        voltage,
    )
    .unwrap()
}

/// The separately written `.op` deck, with the driver-off pad at `knee`.
fn separate_deck(netlist: &Path, knee: f64) -> String {
    fs::read_to_string("tests/cases/op_strong_fast.sp")
        .unwrap()
        .replace("LIBRARY", &kit().library.display().to_string())
        .replace("NETLIST", &netlist.display().to_string())
        .replace("KNEE", &format!("{knee:e}"))
}

/// Runs a deck in a fresh folder with the kit settings and returns its log.
fn run_deck(name: &str, deck: &str) -> String {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    fs::write(folder.join(".spiceinit"), SPICEINIT).unwrap();
    fs::write(folder.join("deck.sp"), deck).unwrap();
    let status = Command::new("ngspice")
        .args(["-b", "-o", "ngspice.log", "deck.sp"])
        .current_dir(&folder)
        .status()
        .unwrap();
    assert!(status.success());
    let log = fs::read_to_string(folder.join("ngspice.log")).unwrap();
    assert!(pad_tables::run::pool::failure_line(&log).is_none(), "{log}");
    log
}

/// Values of `print` lines for one vector name, in order.
fn printed(log: &str, name: &str) -> Vec<f64> {
    log.lines()
        .filter_map(|line| {
            line.trim()
                .strip_prefix(name)?
                .trim()
                .strip_prefix('=')?
                .trim()
                .parse()
                .ok()
        })
        .collect()
}

#[test]
fn prepared_netlist_differs_from_the_kit_in_one_line() {
    let kit = kit();
    let original = fs::read_to_string(&kit.netlist).unwrap();
    let prepared = prepare_netlist(&original).unwrap();
    assert_eq!(original.lines().count(), prepared.lines().count());
    let changed: Vec<(&str, &str)> = original
        .lines()
        .zip(prepared.lines())
        .filter(|(a, b)| a != b)
        .collect();
    assert_eq!(changed.len(), 1, "{changed:#?}");
    assert_eq!(
        changed[0].0.replace(
            "sky130_fd_pr__esd_nfet_g5v0d10v5",
            "sky130_fd_pr__nfet_g5v0d10v5"
        ),
        changed[0].1
    );
    assert!(changed[0].1.starts_with("XI1 IN GATE VGND NBODY") && changed[0].1.contains("w=5.4"));
}

#[test]
fn kit_errors_name_the_cause() {
    let error = |result: anyhow::Result<Kit>| format!("{:#}", result.unwrap_err());
    assert!(error(Kit::open(None, "sky130A")).contains("PDK_ROOT"));
    assert!(error(Kit::open(Some(&pdk_root()), "nokit")).contains("nokit"));

    let fake = tempfile::tempdir().unwrap();
    let library = fake
        .path()
        .join("nokit/libs.tech/combined/sky130.lib.spice");
    fs::create_dir_all(library.parent().unwrap()).unwrap();
    assert!(error(Kit::open(Some(fake.path()), "nokit")).contains("sky130.lib.spice"));
    fs::write(
        &library,
        "* only mismatch sections\n.lib tt_mm\n.endl tt_mm\n.lib mc\n.endl mc\n",
    )
    .unwrap();
    assert!(error(Kit::open(Some(fake.path()), "nokit")).contains("no process corner"));

    let kit = kit();
    assert!(format!("{:#}", kit.check_corner("xx").unwrap_err()).contains("xx"));
    assert_eq!(
        kit.corners,
        ["tt", "sf", "ff", "ss", "fs", "ll", "hh", "hl", "lh"]
    );
}

#[test]
fn driver_off_pad_current_is_below_1ua_and_bias_matches_a_separate_deck() {
    let kit = kit();
    let request = coarse_request();
    let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pad-op");
    kit.write_prepared(&build).unwrap();
    let netlist = build.join("netlist/sky130_fd_io__top_gpiov2.spice");
    let strong = mode("strong_fast").unwrap();

    // Product deck with the ramp held at PAD = VDDIO / 2
    let span = RampSpan::of_sweep(&request, pad_span(3.3, request.vddio.top()));
    let deck = iv_deck(
        &kit,
        &request,
        "tt",
        &strong,
        &[Point {
            vddio: 3.3,
            temp: 25.0,
        }],
        &[span],
    )
    .unwrap();
    let head = deck.split(".control").next().unwrap();
    let ramp_line = head
        .lines()
        .find(|line| line.starts_with("vramp "))
        .unwrap();
    let head = head.replace(ramp_line, "vramp ramp 0 0.5").replace(
        "../../netlist/sky130_fd_io__top_gpiov2.spice",
        &netlist.display().to_string(),
    );
    let control = format!(
        ".control\noption temp = 25\nalter vpad_base dc = {:e}\nalter vpad_span dc = {:e}\n\
         op\nprint i(vsense)\nalter voe_n dc = 0\nop\nprint i(vsense)\n\
         alter vout dc = 1.8\nop\nprint i(vsense)\n.endc\n.end\n",
        span.start,
        span.stop - span.start
    );
    let product = printed(&run_deck("pad-op-product", &(head + &control)), "i(vsense)");
    assert_eq!(product.len(), 3, "{product:?}");
    assert!(
        product[0].abs() < 1e-6,
        "driver-off PAD current {} A at VDDIO / 2",
        product[0]
    );

    // Separately written deck, its own bias and sense
    let reference = printed(
        &run_deck("pad-op-separate", &separate_deck(&netlist, -0.5)),
        "-i(vpad)",
    );
    assert_eq!(reference.len(), 3, "{reference:?}");
    for (ours, theirs) in product[1..].iter().zip(&reference) {
        assert!(
            (ours - theirs).abs() <= 1e-3 * theirs.abs(),
            "deck {ours} A, separate deck {theirs} A"
        );
    }

    // Pull-down sinks and pull-up sources about tens of mA at mid-rail
    assert!(
        reference[0] > 10e-3 && reference[1] < -10e-3,
        "{reference:?}"
    );
}

#[test]
fn ramp_matches_the_separate_op_deck_at_mid_rail_and_at_a_knee() {
    let (cold, _, _) = ramps();
    let netlist = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("pad-ramps/netlist/sky130_fd_io__top_gpiov2.spice");

    // The off ramp's own point nearest -0.5 V, on the ground clamp's knee
    let (knee_index, knee) = cold
        .off
        .pad
        .iter()
        .copied()
        .enumerate()
        .min_by(|a, b| (a.1 + 0.5).abs().total_cmp(&(b.1 + 0.5).abs()))
        .unwrap();
    let reference = printed(
        &run_deck("pad-op-ramp", &separate_deck(&netlist, knee)),
        "-i(vpad)",
    );
    assert_eq!(reference.len(), 3, "{reference:?}");

    let low = at(&cold.low, 1.65);
    let high = at(&cold.high, 1.65);
    assert!(
        (low - reference[0]).abs() <= 2e-3 * reference[0].abs(),
        "ramp {low} A, op {} A",
        reference[0]
    );
    assert!(
        (high - reference[1]).abs() <= 2e-3 * reference[1].abs(),
        "ramp {high} A, op {} A",
        reference[1]
    );
    let off = cold.off.current[knee_index];
    assert!(
        (off - reference[2]).abs() <= 1e-2 * reference[2].abs(),
        "off at {knee} V: ramp {off} A, op {} A",
        reference[2]
    );

    // Table conventions at the same point: the pull-down sinks into the pin at PAD = 1.65 V,
    // and the pull-up row at VDDIO - PAD = 1.65 V sources out of it.
    let pulldown = interpolate(&dense_curve(cold, Kind::Pulldown), 1.65).unwrap();
    let pullup = interpolate(&dense_curve(cold, Kind::Pullup), 3.3 - 1.65).unwrap();
    assert!(
        pulldown > 0.0 && pullup < 0.0,
        "pull-down {pulldown} A, pull-up {pullup} A"
    );
    assert!(
        (pulldown - reference[0]).abs() <= 2e-3 * reference[0].abs() + 1e-6,
        "{pulldown} against {}",
        reference[0]
    );
    assert!(
        (pullup - reference[1]).abs() <= 2e-3 * reference[1].abs() + 1e-6,
        "{pullup} against {}",
        reference[1]
    );
}

#[test]
fn temperature_set_in_the_loop_equals_a_fresh_deck() {
    let (cold, looped, fresh) = ramps();
    for (state, a, b) in [
        ("off", &looped.off, &fresh.off),
        ("low", &looped.low, &fresh.low),
        ("high", &looped.high, &fresh.high),
    ] {
        assert_eq!(a.pad.len(), b.pad.len(), "{state}");
        for ((v, x), (w, y)) in a
            .pad
            .iter()
            .zip(&a.current)
            .zip(b.pad.iter().zip(&b.current))
        {
            assert!(
                (v - w).abs() < 1e-9,
                "{state}: loop point at {v} V, fresh at {w} V"
            );
            assert!(
                (x - y).abs() <= 1e-9 + 1e-4 * y.abs(),
                "{state} at {v} V: loop {x} A, fresh {y} A"
            );
        }
    }

    // 125 C must really differ from 25 C
    let hot = at(&looped.low, 1.65);
    let cool = at(&cold.low, 1.65);
    assert!(
        (hot - cool).abs() > 0.05 * cool.abs(),
        "25 C {cool} A, 125 C {hot} A"
    );
}

#[test]
fn c_comp_from_the_step_matches_a_small_signal_ac_run() {
    let kit = kit();
    let request = Request::parse(DEFAULT_REQUEST).unwrap();
    let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pad-c-comp");
    let netlist = kit.write_prepared(&build).unwrap();
    let point = Point {
        vddio: 3.3,
        temp: 25.0,
    };
    let job = capacitance_job(
        &kit,
        &request,
        "tt",
        &mode("strong_fast").unwrap(),
        &[point],
        &netlist,
    )
    .unwrap();
    let results = Pool::new(&build, 1, "ngspice")
        .unwrap()
        .run(&[job])
        .unwrap();
    let step = pad_tables::tables::waveform::capacitance(
        &results[0].files["cap_0.txt"],
        request.capacitance.edge,
    )
    .unwrap();

    let deck = fs::read_to_string("tests/cases/ac_c_comp.sp")
        .unwrap()
        .replace("LIBRARY", &kit.library.display().to_string())
        .replace("NETLIST", &netlist.display().to_string());
    let ac = printed(&run_deck("pad-ac-c-comp", &deck), "cpad");
    assert_eq!(ac.len(), 1, "{ac:?}");
    assert!(
        (step - ac[0]).abs() <= 0.03 * ac[0],
        "charge over the step {step} F, small signal at 10 MHz {} F",
        ac[0]
    );
}

/// A tt training ramp at 3.3 V and 25 C, as the default request's surrogate
/// runs it, through the surrogate's representation (with the clamps' current
/// levels) and back, within a tenth of the table tolerance at every
/// simulated point.
#[test]
fn simulated_tables_survive_the_surrogate_round_trip() {
    let kit = kit();
    let request = Request::parse(DEFAULT_REQUEST).unwrap();
    let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pad-round-trip");
    let netlist = kit.write_prepared(&build).unwrap();
    let strong = mode("strong_fast").unwrap();
    let point = Point {
        vddio: 3.3,
        temp: 25.0,
    };
    let axis = Axis::for_range(request.surrogate.vddio[1]).unwrap();
    let ramp = ramp_span(&request.surrogate, &axis, 3.3).unwrap();
    let job = Job {
        name: "round-trip".to_string(),
        deck: iv_deck(&kit, &request, "tt", &strong, &[point], &[ramp.clone()]).unwrap(),
        inputs: deck_inputs(&kit, "tt", &netlist).unwrap(),
        outputs: iv_outputs(0).to_vec(),
    };
    let result = Pool::new(&build, 1, "ngspice")
        .unwrap()
        .run(&[job])
        .unwrap();
    let ramps = ramps_of(&result[0], 0, 3.3, ramp).unwrap();
    let sweep = &request.sweep;
    for kind in Kind::ALL {
        let (from, to) = axis.voltage_span(kind, 3.3);
        let curve = clip(&dense_curve(&ramps, kind), kind, from, to).unwrap();
        let y = encode(&curve, kind, 3.3, &axis).unwrap();
        let mut decoded = decode(&y, kind, 3.3, &axis).unwrap();
        if level_sign(kind).is_some() {
            let levels = Levels::for_tables(kind, &[y.clone()]).unwrap();
            let (kept, voltages, shift) = falling_levels(&levels.voltages(&y, &axis).unwrap());
            assert_eq!(shift, 0.0);
            let none = vec![0.0; decoded.voltage.len()];
            let spread = vec![0.0; kept.len()];
            decoded = levels
                .merge(&decoded, &none, &kept, &voltages, &spread)
                .unwrap()
                .0;
        }
        let scale = full_scale(&curve, kind, 3.3).unwrap();
        let (worst, at) = curve
            .voltage
            .iter()
            .zip(&curve.current)
            .map(|(&v, &i)| {
                let tolerance =
                    (sweep.tolerance_point * i.abs()).max(sweep.tolerance_full_scale * scale);
                ((interpolate(&decoded, v).unwrap() - i).abs() / tolerance, v)
            })
            .fold(
                (0.0, f64::NAN),
                |worst, item| if item.0 > worst.0 { item } else { worst },
            );
        assert!(
            worst <= 0.1,
            "[{}] misses by {worst:.3} tolerances at {at} V",
            kind.keyword()
        );
    }
}

/// Lines of a deck's control block from the `option reltol` before each
/// analysis, with the analysis's output file.
fn reltol_of_each_output(deck: &str) -> Vec<(String, String)> {
    let mut reltol = String::new();
    let mut found = Vec::new();
    for line in deck.lines() {
        if let Some(value) = line.strip_prefix("option reltol = ") {
            reltol = value.to_string();
        }
        if let Some(rest) = line.strip_prefix("wrdata ") {
            let file = rest.split_whitespace().next().unwrap().to_string();
            found.push((file, reltol.clone()));
        }
    }
    found
}

#[test]
fn one_deck_runs_every_analysis_at_each_point_with_its_own_settings() {
    let kit = kit();
    let request = Request::parse(DEFAULT_REQUEST).unwrap();
    let strong = mode("strong_fast").unwrap();
    let points = [
        Point {
            vddio: 3.3,
            temp: 25.0,
        },
        Point {
            vddio: 3.0,
            temp: 125.0,
        },
    ];
    let window = Window::new(&request.waveform, 1);
    let analyses = Analyses::all(&request, &points, &window);
    let deck = pad_deck(&kit, &request, "tt", &strong, &points, &analyses).unwrap();

    // Every output once, in the order the deck writes them
    let written = reltol_of_each_output(&deck);
    let files: Vec<&str> = written.iter().map(|(file, _)| file.as_str()).collect();
    assert_eq!(
        files,
        analyses.outputs(&strong, points.len()).unwrap(),
        "{deck}"
    );
    assert_eq!(files.len(), 2 * (3 + 4 + 1));

    // The transients at the request's reltol, the ramps and the step at ngspice's own
    for (file, reltol) in &written {
        let expected =
            if file.starts_with("wave_") || file.contains("_vss") || file.contains("_vdd") {
                format!("{:e}", request.waveform.reltol)
            } else {
                "1e-3".to_string()
            };
        assert_eq!(reltol, &expected, "{file}");
    }

    // Only the C_comp step moves the step source, and each point its own supply
    let steps: Vec<&str> = deck
        .lines()
        .filter(|line| line.starts_with("alter @vstep[pwl]"))
        .collect();
    assert_eq!(steps.len(), 2 * (1 + 2 + 1));
    let moving: Vec<&&str> = steps
        .iter()
        .filter(|line| **line != "alter @vstep[pwl] = [ 0 0 1 0 ]")
        .collect();
    assert_eq!(moving.len(), 2, "{moving:?}");
    assert!(deck.contains("alter vvddio dc = 3e0") && deck.contains("option temp = 1.25e2"));
    let stop = format!("tran 8e-10 {:e} 0 8e-10", window.stop());
    assert_eq!(
        deck.matches(&stop).count(),
        4,
        "doubled window in every transient"
    );
}

#[test]
fn a_deck_without_analyses_or_with_bad_ramps_is_refused() {
    let kit = kit();
    let request = Request::parse(DEFAULT_REQUEST).unwrap();
    let strong = mode("strong_fast").unwrap();
    let point = Point {
        vddio: 3.3,
        temp: 25.0,
    };
    let span = RampSpan::of_sweep(&request, pad_span(3.3, request.vddio.top()));
    assert!(
        pad_deck(
            &kit,
            &request,
            "tt",
            &strong,
            &[point],
            &Analyses::default()
        )
        .is_err()
    );
    assert!(pad_deck(&kit, &request, "tt", &strong, &[], &Analyses::capacitance()).is_err());
    assert!(iv_deck(&kit, &request, "tt", &strong, &[point, point], &[span]).is_err());
    let descending = RampSpan {
        start: span.stop,
        stop: span.start,
        ..span
    };
    assert!(iv_deck(&kit, &request, "tt", &strong, &[point], &[descending]).is_err());
    assert!(
        pad_deck(
            &kit,
            &request,
            "nokit",
            &strong,
            &[point],
            &Analyses::capacitance()
        )
        .is_err()
    );
}

#[test]
fn ramps_alone_need_named_corners() {
    let kit = kit();
    let request = Request::parse(DEFAULT_REQUEST).unwrap();
    let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pad-ramps-alone");
    let error = pad_tables::build::build(&request, "", &kit, &build, 1, &[], Tables::Iv, &[])
        .err()
        .expect("an envelope of the I-V tables alone is refused");
    assert!(error.to_string().contains("--corners"), "{error}");
    let wrong = ["nokit".to_string()];
    assert!(
        pad_tables::build::build(&request, "", &kit, &build, 1, &wrong, Tables::Iv, &[]).is_err()
    );
}
