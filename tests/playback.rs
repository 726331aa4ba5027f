// A written model played into its own fixtures gives back its own V-T tables

use pad_tables::ibis::model::Model;
use pad_tables::playback::composite::{fixture_job, fixture_runs};
use pad_tables::playback::{Coefficients, Drive, model_coefficients};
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
