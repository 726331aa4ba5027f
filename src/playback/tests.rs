use super::*;

fn line(slope: f64) -> Vec<(f64, f64)> {
    vec![(-3.3, -3.3 * slope), (0.0, 0.0), (6.6, 6.6 * slope)]
}

/// Pull-down 20 ohm, pull-up 30 ohm, no clamps, at 3.3 V.
fn drive(c_comp: f64) -> Drive {
    Drive {
        iv: IvSet {
            pulldown: line(1.0 / 20.0),
            pullup: line(-1.0 / 30.0),
            gnd_clamp: line(0.0),
            power_clamp: line(0.0),
        },
        vddio: 3.3,
        c_comp,
    }
}

fn flat(v_fixture: f64, voltage: f64) -> FixtureEdge {
    FixtureEdge {
        r_fixture: 50.0,
        v_fixture,
        time: vec![0.0, 1e-9, 2e-9],
        voltage: vec![voltage; 3],
    }
}

#[test]
fn coefficients_by_hand() {
    // 1 V into 50 ohm to VSSIO draws -20 mA into the pin, 2.5 V into 50 ohm to
    // VDDIO gives +16 mA. With Ipu = -(3.3 - V) / 30 and Ipd = V / 20:
    //   -0.0766667 Ku + 0.05 Kd = -0.020
    //   -0.0266667 Ku + 0.125 Kd = 0.016
    // so Ku = 0.4 and Kd = 0.213333
    let low = flat(0.0, 1.0);
    let high = flat(3.3, 2.5);
    let solved = solve(&drive(1e-12), [&low, &high], &[0.0, 1e-9, 2e-9]).unwrap();
    for k in 0..3 {
        assert!((solved.up[k] - 0.4).abs() < 1e-9, "{:?}", solved.up);
        assert!(
            (solved.down[k] - 0.213333).abs() < 1e-6,
            "{:?}",
            solved.down
        );
    }

    // the order of the fixtures does not matter
    let swapped = solve(&drive(1e-12), [&high, &low], &[0.0, 1e-9, 2e-9]).unwrap();
    assert!((swapped.up[1] - 0.4).abs() < 1e-9);
}

#[test]
fn c_comp_current_enters_the_solve() {
    // a 1 V/ns ramp into 1 pF is 1 mA more into the pin on each fixture
    let mut low = flat(0.0, 1.0);
    let mut high = flat(3.3, 2.5);
    for edge in [&mut low, &mut high] {
        edge.voltage = edge
            .voltage
            .iter()
            .zip([0.0, 1.0, 2.0])
            .map(|(v, k)| v + k)
            .collect();
    }
    let with = solve(&drive(1e-12), [&low, &high], &[0.0, 1e-9, 2e-9]).unwrap();
    let without = solve(&drive(0.0), [&low, &high], &[0.0, 1e-9, 2e-9]).unwrap();
    // at 1 ns: V = 2 V and 3.5 V; the 1 mA moves both right-hand sides alike
    let a = [-(3.3 - 2.0) / 30.0, 2.0 / 20.0];
    let b = [-(3.3 - 3.5) / 30.0, 3.5 / 20.0];
    let determinant = a[0] * b[1] - a[1] * b[0];
    let shift_up = (-1e-3 * b[1] + a[1] * 1e-3) / determinant;
    assert!((with.up[1] - without.up[1] - shift_up).abs() < 1e-9);
}

#[test]
fn singular_fixtures_are_a_failing_figure() {
    // both fixtures at one level: no pull-up or pull-down can be told apart
    let zero = Drive {
        iv: IvSet {
            pulldown: line(0.0),
            pullup: line(0.0),
            gnd_clamp: line(0.0),
            power_clamp: line(0.0),
        },
        ..drive(0.0)
    };
    let error = solve(&zero, [&flat(0.0, 1.0), &flat(3.3, 2.5)], &[0.0, 1e-9]).unwrap_err();
    assert!(error.downcast_ref::<Unsolved>().is_some(), "{error:#}");
    assert!(
        solve(
            &drive(0.0),
            [&flat(3.3, 1.0), &flat(3.3, 2.5)],
            &[0.0, 1e-9]
        )
        .is_err()
    );
}

#[test]
fn garbled_inputs_fail() {
    let good = flat(0.0, 1.0);
    let high = flat(3.3, 2.5);
    let mut backwards = good.clone();
    backwards.time = vec![0.0, 2e-9, 1e-9];
    let mut nan = good.clone();
    nan.voltage[1] = f64::NAN;
    assert!(solve(&drive(0.0), [&backwards, &high], &[0.0, 1e-9]).is_err());
    assert!(solve(&drive(0.0), [&nan, &high], &[0.0, 1e-9]).is_err());
    assert!(solve(&drive(0.0), [&good, &high], &[1e-9, 0.0]).is_err());
    let mut no_rows = drive(0.0);
    no_rows.iv.pullup.truncate(1);
    assert!(solve(&no_rows, [&good, &high], &[0.0, 1e-9]).is_err());
    assert!(solve(&drive(-1e-12), [&good, &high], &[0.0, 1e-9]).is_err());
}

#[test]
fn lookup_extends_the_end_rows_as_ngspice_does() {
    let rows = [(0.0, 0.0), (1.0, 1.0), (2.0, 3.0)];
    assert_eq!(lookup(&rows, -1.0), -1.0);
    assert_eq!(lookup(&rows, 1.5), 2.0);
    assert_eq!(lookup(&rows, 3.0), 5.0);
    assert_eq!(value_at(&[0.0, 1.0], &[2.0, 4.0], 5.0), 4.0);
    assert_eq!(value_at(&[0.0, 1.0], &[2.0, 4.0], 0.25), 2.5);
}

#[test]
fn schedule_holds_low_then_plays_each_edge() {
    let rising = Coefficients {
        time: vec![0.0, 1e-9, 5e-9],
        up: vec![0.0, 0.5, 1.0],
        down: vec![1.0, 0.5, 0.0],
    };
    let falling = Coefficients {
        time: vec![0.0, 1e-9, 5e-9],
        up: vec![1.0, 0.5, 0.02],
        down: vec![0.0, 0.5, 0.98],
    };
    let [up, down] = schedule(&[rising.clone(), falling.clone()], 1e-9, 4e-9).unwrap();
    // the rising edge's 5 ns row falls after the falling edge starts, so it is cut
    let expected = [
        (0.0, 0.02),
        (1e-9, 0.0),
        (2e-9, 0.5),
        (4e-9, 1.0),
        (5e-9, 0.5),
        (9e-9, 0.02),
    ];
    assert_eq!(up.len(), expected.len());
    for (got, want) in up.iter().zip(expected) {
        assert!((got.0 - want.0).abs() < 1e-21 && got.1 == want.1, "{up:?}");
    }
    assert_eq!(down[0], (0.0, 0.98));
    assert!(schedule(&[rising.clone(), falling.clone()], 0.0, 4e-9).is_err());
    assert!(schedule(&[rising, falling], 4e-9, 4e-9).is_err());
}

#[test]
fn driver_text_is_one_subcircuit() {
    let coefficients = Coefficients {
        time: vec![0.0, 1e-9],
        up: vec![0.0, 1.0],
        down: vec![1.0, 0.0],
    };
    let text = driver(
        "gpiov2_typ",
        "test",
        &drive(1e-12),
        &[coefficients.clone(), coefficients],
        1e-9,
        3e-9,
    )
    .unwrap();
    assert_eq!(text.matches(".subckt gpiov2_typ pad vcc gnd").count(), 1);
    assert!(text.trim_end().ends_with(".ends gpiov2_typ"));
    assert!(text.contains("bpullup pad vcc i = v(ku) * pwl(v(vcc,pad),"));
    assert!(text.contains("bpulldown pad gnd i = v(kd) * pwl(v(pad,gnd),"));
    assert!(text.contains("ccomp pad gnd 1e-12"));
    assert!(!text.contains(",)"));
}

#[test]
fn log_grid_spans_the_window() {
    let grid = log_grid(1e-7);
    assert_eq!(grid.len(), GRID_POINTS + 1);
    assert_eq!(grid[0], 0.0);
    assert!((grid[1] - GRID_START).abs() < 1e-24);
    assert!((grid[GRID_POINTS] - 1e-7).abs() < 1e-18);
    assert!(grid.windows(2).all(|pair| pair[1] > pair[0]));
}
