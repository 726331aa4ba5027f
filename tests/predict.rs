// pad-tables predict from a training file, with no ngspice on the path

use pad_tables::checks::levels::levels;
use pad_tables::config::{FirstRound, Point, Request};
use pad_tables::ibis::parse;
use pad_tables::surrogate::represent::{Axis, encode};
use pad_tables::surrogate::shape::Shape;
use pad_tables::surrogate::{Sample, training_text};
use pad_tables::tables::iv::{Curve, Kind};
use std::fs;
use std::process::Command;

const REQUEST: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/configs/ci.toml");

/// A pad-like table of `kind` at one point over the axis span: drivers that
/// saturate and grow with supply, and clamps whose knee moves by -2 mV/K.
fn table(kind: Kind, point: Point, axis: &Axis) -> Curve {
    let (from, to) = axis.voltage_span(kind, point.vddio);
    let points = ((to - from) / 0.005).round() as usize + 1;
    let voltage: Vec<f64> = (0..points)
        .map(|k| from + (to - from) * k as f64 / (points - 1) as f64)
        .collect();
    let knee = -0.6 - 0.002 * (point.temp - 25.0);
    let clamp = |x: f64| {
        let z = (knee - x) / 0.03;
        0.2 * (1.0 + 0.01 * point.vddio) * 0.03 * (z.max(0.0) + (-z.abs()).exp().ln_1p())
            + 1e-9 * x.abs()
    };
    let drive = 0.02 * point.vddio * (1.0 - 0.002 * (point.temp - 25.0));
    let current = voltage
        .iter()
        .map(|&x| match kind {
            Kind::Pulldown => drive * (x / 0.5).tanh(),
            Kind::Pullup => -drive * (x / 0.5).tanh(),
            Kind::GndClamp => -clamp(x),
            Kind::PowerClamp => clamp(x),
        })
        .collect();
    Curve { voltage, current }
}

/// Share of the swing at `t` of a pad-like edge at a point: a delayed rise
/// to a knee that moves with supply and temperature, then a slow tail.
/// The edges into the fixture that the driver fights settle with no knee.
fn share(t: f64, point: Point, slot: usize) -> f64 {
    let delay = 1e-9
        * (3.3 / point.vddio)
        * (1.0 + 0.002 * (point.temp - 25.0))
        * (1.0 + 0.2 * slot as f64);
    let knee = if slot % 3 == 0 {
        0.8 - 0.05 * (point.vddio - 3.3) + 0.0005 * (point.temp - 25.0)
    } else {
        1.0
    };
    let fast = 1.0 / (1.0 + (-(t - delay) / (0.12 * delay)).exp());
    let tail = 1.0 - (-(t / (12.0 * delay))).exp();
    knee * fast + (1.0 - knee) * fast * tail
}

const HALF: f64 = 160e-9;

fn edges(point: Point) -> Vec<Vec<f64>> {
    let mut time = vec![0.0];
    let mut t = 1e-12;
    while t < HALF {
        time.push(t);
        t *= 1.004;
    }
    time.push(HALF);
    (0..4)
        .map(|slot| {
            let values: Vec<f64> = time.iter().map(|&t| share(t, point, slot)).collect();
            Shape::encode(&time, &values, 0.0, 1.0).unwrap().to_vector()
        })
        .collect()
}

fn samples(request: &Request) -> Vec<Sample> {
    let settings = &request.surrogate;
    let axis = Axis::for_range(settings.vddio[1]).unwrap();
    FirstRound::Grid
        .points()
        .into_iter()
        .chain([[0.25, 0.75], [0.75, 0.25]])
        .map(|x| {
            let point = settings.point(x);
            let tables = Kind::ALL
                .iter()
                .map(|&kind| encode(&table(kind, point, &axis), kind, point.vddio, &axis).unwrap())
                .collect();
            Sample {
                point,
                tables,
                edges: edges(point),
                c_comp: 0.58e-12 * (1.0 + 0.02 * (point.vddio - 3.3) + 1e-4 * point.temp),
                half: HALF,
            }
        })
        .collect()
}

fn predict(build: &std::path::Path, out: &std::path::Path, point: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_pad-tables"))
        .arg("predict")
        .arg(REQUEST)
        .arg("--build")
        .arg(build)
        .args(point)
        .arg("--out")
        .arg(out)
        .env("PATH", "/nonexistent")
        .output()
        .unwrap()
}

#[test]
fn predict_writes_a_model_with_no_ngspice_and_flags_extrapolation() {
    let request = Request::load(Some(std::path::Path::new(REQUEST))).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let build = folder.path().join("build");
    fs::create_dir_all(build.join("surrogate")).unwrap();
    fs::write(
        build.join("surrogate/training.csv"),
        training_text(&request, &samples(&request)).unwrap(),
    )
    .unwrap();
    fs::write(build.join("surrogate/ngspice.txt"), "ngspice-test\n").unwrap();

    // inside the range: no flag
    let inside = folder.path().join("inside.ibs");
    let output = predict(
        &build,
        &inside,
        &["--vddio", "3.3", "--temperature", "21.25"],
    );
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let text = fs::read_to_string(&inside).unwrap();
    assert!(!text.contains("Model extrapolation"));
    assert!(text.contains("V-T tables start at the 50 % point of a 100 ps OUT edge"));
    let file = parse(&text).unwrap();
    let model = &file.models[0];
    assert!(model.pulldown.is_some() && model.power_clamp.is_some());
    assert_eq!((model.rising.len(), model.falling.len()), (2, 2));
    assert!(model.ramp.is_some());
    let c_comp = model.c_comp.as_ref().unwrap().typ;
    let expected = 0.58e-12 * (1.0 + 1e-4 * 21.25);
    assert!((c_comp - expected).abs() < 0.01 * expected, "{c_comp}");

    // Levels within the 2 % of an IBIS checker, and a level moved by 3 %
    // of the swing past it
    let rows = levels(model).unwrap();
    assert_eq!(rows.len(), 8);
    assert!(rows.iter().all(|row| row.share <= 2.0), "{rows:?}");
    let mut moved = model.clone();
    let swing = rows[1].iv - rows[0].iv;
    moved.rising[0].rows[0].voltage.typ += 0.03 * swing;
    let worst = levels(&moved)
        .unwrap()
        .iter()
        .map(|row| row.share)
        .fold(0.0, f64::max);
    assert!(worst > 2.0 && worst < 3.5, "{worst}");

    // The 50 % crossing of the edge with a knee, against the synthetic edge
    let point = Point {
        vddio: 3.3,
        temp: 21.25,
    };
    let wave = &model.rising[0];
    let (from, to) = (rows[0].iv, rows[1].iv);
    let crossing = wave
        .rows
        .windows(2)
        .find_map(|pair| {
            let level = from + 0.5 * (to - from);
            let (a, b) = (pair[0].voltage.typ - level, pair[1].voltage.typ - level);
            (a * b <= 0.0 && a != b)
                .then(|| pair[0].time + (pair[1].time - pair[0].time) * a / (a - b))
        })
        .unwrap();
    let mut low = 0.0;
    let mut high = HALF;
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if share(middle, point, 0) < 0.5 {
            low = middle;
        } else {
            high = middle;
        }
    }
    assert!(
        (crossing - low).abs() < 0.05 * low,
        "{crossing} against {low}"
    );

    // below the range and the kit's temperatures, given as the usual -55
    let outside = folder.path().join("outside.ibs");
    let output = predict(
        &build,
        &outside,
        &["--vddio", "3.3", "--temperature", "-55"],
    );
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let text = fs::read_to_string(&outside).unwrap();
    assert_eq!(text.matches("Model extrapolation").count(), 2, "{text}");
    assert!(text.contains("predicted standard deviation reaches"));
    assert!(String::from_utf8_lossy(&output.stdout).contains("Model extrapolation"));

    // a supply past the axis is refused, and so is another request
    let output = predict(&build, &outside, &["--vddio", "4.5", "--temperature", "25"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("beyond the trained axis"));
    let mut other = fs::read_to_string(REQUEST).unwrap();
    other = other.replace("vccd = 1.8", "vccd = 1.95");
    let other_path = folder.path().join("other.toml");
    fs::write(&other_path, other).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pad-tables"))
        .arg("predict")
        .arg(&other_path)
        .arg("--build")
        .arg(&build)
        .env("PATH", "/nonexistent")
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("build again"));
}
