// A written model played into its own fixtures gives back its own V-T tables

use pad_tables::ibis::model::Model;
use pad_tables::playback::composite::{RunEdges, column_playback, fixture_job, fixture_runs};
use pad_tables::playback::{Coefficients, Drive, drive_of, fixture_edge, model_coefficients};
use pad_tables::run::deck::{Fixture, Window};
use pad_tables::run::pool::Pool;
use pad_tables::tables::waveform::{Edge, crossings, edges};

const SAMPLE: &str = "samples/ci/gpiov2_strong_fast.ibs";
const FRACTIONS: [f64; 3] = [0.2, 0.5, 0.8];
/// Crossings must come back within 1 % of their time or 2 ps. A factor of 2 in a
/// driver's current moves them by 10 % or more.
const SHARE: f64 = 0.01;
const FLOOR: f64 = 2e-12;

fn model() -> Model {
    let text = std::fs::read_to_string(SAMPLE).unwrap();
    let mut file = pad_tables::ibis::parse(&text).unwrap();
    file.models.remove(0)
}

/// Worst ratio of crossing error to its bound over every table, edge and fraction.
fn worst_ratio(model: &Model, drive: &Drive, switching: [Coefficients; 2]) -> f64 {
    let half = model.rising[0].rows.last().unwrap().time;
    let window = Window {
        lead: 200e-12,
        edge: 100e-12,
        half,
    };
    let fixtures = [Fixture::Vssio, Fixture::Vddio];
    let folder = tempfile::tempdir().unwrap();
    let pool = Pool::new(folder.path(), 1, "ngspice").unwrap();
    let job = fixture_job("sample", drive, &switching, &fixtures, 50.0, &window).unwrap();
    let result = pool.run(&[job]).unwrap().remove(0);
    let runs = fixture_runs(&result, &fixtures, drive.vddio, &window).unwrap();

    let mut worst: f64 = 0.0;
    for (rising, tables) in [(true, &model.rising), (false, &model.falling)] {
        for wave in tables {
            let run = runs
                .iter()
                .find(|run| run.v_fixture == wave.v_fixture)
                .unwrap();
            let (up, down) = edges(run, &window);
            let played = if rising { up } else { down };
            let table = Edge {
                time: wave.rows.iter().map(|row| row.time).collect(),
                voltage: wave.rows.iter().map(|row| row.voltage.typ).collect(),
            };
            let (from, to) = (table.voltage[0], table.voltage[table.voltage.len() - 1]);
            let want = crossings(&table, from, to, &FRACTIONS).unwrap();
            let Ok(got) = crossings(&played, from, to, &FRACTIONS) else {
                return f64::INFINITY;
            };
            for (want, got) in want.iter().zip(&got) {
                worst = worst.max((got - want).abs() / (SHARE * want).max(FLOOR));
            }
        }
    }
    worst
}

#[test]
fn played_into_its_fixtures_a_model_gives_back_its_tables() {
    let model = model();
    let (drive, switching) = model_coefficients(&model, 0).unwrap();
    let ratio = worst_ratio(&model, &drive, switching.clone());
    eprintln!("played into its fixtures: worst crossing ratio {ratio:.3}");
    assert!(ratio <= 1.0, "worst crossing ratio {ratio}");

    // the same comparison catches a doubled pull-down current
    let mut doubled = drive.clone();
    for row in &mut doubled.iv.pulldown {
        row.1 *= 2.0;
    }
    let ratio = worst_ratio(&model, &doubled, switching.clone());
    assert!(ratio > 1.0, "a doubled pull-down passes at {ratio}");

    // and the two edges swapped
    let [rising, falling] = switching;
    let ratio = worst_ratio(&model, &drive, [falling, rising]);
    assert!(ratio > 1.0, "swapped edges pass at {ratio}");
}

/// One column of the sample as a run of a composite: its tables and edges alone.
fn column_run(model: &Model, column: usize) -> RunEdges {
    let edges = |waves: &[pad_tables::ibis::model::Waveform]| {
        [
            fixture_edge(&waves[0], column).unwrap(),
            fixture_edge(&waves[1], column).unwrap(),
        ]
    };
    RunEdges {
        drive: drive_of(model, column).unwrap(),
        edges: [edges(&model.rising), edges(&model.falling)],
    }
}

/// The 50 % crossings of every table of a composite column's playback.
fn composite_crossings(model: &Model, runs: &[RunEdges], slowest: bool) -> Vec<f64> {
    let drive = drive_of(model, 1).unwrap();
    let fixtures = [Fixture::Vssio, Fixture::Vddio];
    let playback = column_playback(
        "sample", &drive, runs, slowest, &fixtures, 50.0, 200e-12, 100e-12,
    )
    .unwrap();
    let folder = tempfile::tempdir().unwrap();
    let pool = Pool::new(folder.path(), 1, "ngspice").unwrap();
    let result = pool.run(&[playback.job]).unwrap().remove(0);
    let played = fixture_runs(&result, &fixtures, drive.vddio, &playback.window).unwrap();
    let mut times = Vec::new();
    for run in &played {
        let (up, down) = edges(run, &playback.window);
        for (edge, from, to) in [(up, run.low, run.high), (down, run.high, run.low)] {
            times.push(crossings(&edge, from, to, &[0.5]).unwrap()[0]);
        }
    }
    times
}

#[test]
fn a_composite_runs_from_tables_and_edges_alone() {
    // The min column of the CI sample as the only run, played with its own
    // tables, gives back its own 50 % crossings
    let model = model();
    let min = column_run(&model, 1);
    let own = composite_crossings(&model, std::slice::from_ref(&min), true);
    let mut written = Vec::new();
    for wave in [
        &model.rising[0],
        &model.falling[0],
        &model.rising[1],
        &model.falling[1],
    ] {
        let table = Edge {
            time: wave.rows.iter().map(|row| row.time).collect(),
            voltage: wave
                .rows
                .iter()
                .map(|row| row.voltage.min.unwrap())
                .collect(),
        };
        let (from, to) = (table.voltage[0], table.voltage[table.voltage.len() - 1]);
        written.push(crossings(&table, from, to, &[0.5]).unwrap()[0]);
    }
    for (got, want) in own.iter().zip(&written) {
        assert!(
            (got - want).abs() <= (SHARE * want).max(FLOOR),
            "{own:?} against {written:?}"
        );
    }

    // with the max column added, the slowest switching still crosses no
    // earlier than the min column alone, and the fastest crosses earlier
    let max = column_run(&model, 2);
    let slowest = composite_crossings(&model, &[max.clone(), min.clone()], true);
    let fastest = composite_crossings(&model, &[min, max], false);
    for ((slow, fast), alone) in slowest.iter().zip(&fastest).zip(&own) {
        assert!(
            *slow >= alone - (SHARE * alone).max(FLOOR),
            "{slowest:?} against {own:?}"
        );
        assert!(fast < alone, "{fastest:?} against {own:?}");
    }
}
