Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it and reported
the faults they could show. The table keeps each fault, its fix and the test
or run that covers it. A row whose part is not built yet says so.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. The pull-down length fault sits in ``kit``, so every check simulated the faulted netlist, and the kit reference cannot catch it because a slower fall moves toward the kit's tables.
     - high
     - The reference bench takes the kit file from signoff and puts its own copy of the clamp subcircuit ahead of it. A test diffs the prepared netlist against the kit file.
     - ``tests/pad.rs`` (netlist differs in one line), and the ``pulldown_length_doubled`` fault, caught by the ``tables_subset`` bench's ``pulldown_ratio_subset`` row at tt
   * - R2. Tying "every other pin" to a level puts a source on PAD_A_NOESD_H (milliohm straps to PAD) and 75 ohm on PAD through the ESD taps, and fixed ``_H`` enables cannot follow VDDIO.
     - high
     - A bias table per pin: PAD_A_* and outputs open, ``_H`` enables on the VDDIO node.
     - ``tests/pad.rs``: driver-off PAD current at VDDIO / 2 below 1 uA at tt, 25 C, and agreement with a separately written ``.op`` deck
   * - R3. CI does not fit 60 minutes on 2 cores once the time-step study rejects the 100 ps step.
     - high
     - Step study first, a CI budget split by item, the CI request sized from measured costs, post-processing faults rebuilt from the copied cache.
     - the step study and the CI time table on 2 cores in ``doc/results.rst``. The study chose reltol 1e-5 with TMAX 800 ps; the CI request stays at one point
   * - R4. The corner correction {1, v, v², t} is singular at round one: with the four range corners v² = v.
     - high
     - One rule picks the terms from the points (``fit::mean_terms``): the most of {1, v, t, v·t, v², t²}, in that order, whose design stays full rank with any one point left out, each such fit keeping a degree of freedom for the variance. The tt mean takes its terms by it; a rank-deficient leave-one-out scores as infinite.
     - ``surrogate::fit`` unit tests of the rule: point counts at and below each step, nine points that lose t² without one of them, the corners and centre (1, v, t) and the 3 x 3 grid (all six), and a leave-one-out with too many terms that scores as infinite. The corner correction is not built yet (surrogate)
   * - R5. Open_sink into 50 ohm to VSSIO has no swing, so settling, full scale and playback crossings all fail.
     - high
     - Fixtures and playback loads by Model_type; V-T full scale is the fixture's DC swing.
     - ``run::deck`` unit test of the fixtures by Model_type, and a ``tables::waveform`` unit test in which a fixture with no swing fails its run. The Open_sink and Open_source modes and their playback loads are not built yet (``plan:modes``, ``plan:playback``)
   * - R6. The Pelgrom check compared pad currents, which the weak modes set by 4 kohm of poly; 50 samples resolve a sigma ratio only to a factor 1.32.
     - medium
     - Leg drain currents at fixed Vds, one point per driver block, area counted two ways, the interval reported, 200 samples in the full build.
     - not built yet (Monte Carlo)
   * - R7. The pull-up reference fault cancels when both sides use ``table``; a swapped edge only crashes playback.
     - medium
     - The bench converts raw vectors with its own lines in ``benches/``. A behavioural edge that never crosses is a failing figure, not a crash.
     - ``pullup_ground_reference`` fault, caught by the ``tables_subset`` bench's ``pullup_ratio_subset`` row, and the ``swapped_edges`` fault, caught by the bench's waveform rows as a failing figure. Playback is not built yet
   * - R8. The kit reference needs VCCD other than 1.8 V in 20 of 21 Liberty files, which the surrogate refused.
     - medium
     - Each kit file is characterised direct at its own conditions.
     - not built yet (kit reference)
   * - R9. The netlist preparation demanded exactly one W = 5.4 um ESD instance, but the kit file holds two.
     - medium
     - The remap matches the exact subcircuit name.
     - ``tests/pad.rs``: exactly one line of the kit file changes; ``run::kit`` unit tests for none and two matching devices

One fault was left as it stands: the kit reference may not reach 25 % on the
plain netlist. That is a property of the kit's tables, and the check's own
issue measures its cause first.

Second review
-------------

A second reading of the plan and the specification gave four more cases.
Nothing was simulated for them when they were found.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Fix, or reason for none
     - Covered by
   * - S1. Each V-T table of the min and max columns picks its own latest or earliest run, so the two waveforms of one edge can come from different corners, and a simulator solves switching coefficients that no pad has. The min and max columns are never played back.
     - For each column and edge one (corner, temperature) gives both fixtures' waveforms, and playback rows play the written min and max columns against the transistor pad at that corner and temperature.
     - not built yet (envelope, playback); the rule stands in the ``plan:envelope`` and ``plan:playback`` rows of ``signoff/pending``
   * - S2. Full scale taken over the whole sweep lets large errors in the working range pass. It holds for the clamps: at tt the ground clamp carries 3.29 A at PAD = -3.3 V against 0.333 A at -1 V, so 1 % of the sweep's maximum (33 mA) is 300 times the clamp current at -0.5 V. For the drivers, whose tables have the clamp current taken out, the sweep maximum is 93 mA (pull-down at 6.6 V) against 76 mA from 0 to VDDIO.
     - Full scale of ``[Pulldown]`` and ``[Pullup]`` is the largest current from 0 to VDDIO, that of a clamp its current at 1 V beyond its rail.
     - ``tables::iv`` unit tests and the ``tables`` bench. At tt the reverse-region figures are from ``pad-tables build configs/ci.toml`` (``build/report/gpiov2_strong_fast.tables.csv``)
   * - S3. Crossing times of 41 fractions cannot hold the dip below the start level that the strong driver's gate coupling puts on the 41 mV weak edges of DM 010 rising and DM 011 falling.
     - Crossing times only align and scale the time axis, and the voltage samples are fitted on that axis.
     - not built yet (surrogate); the rule stands in the ``plan:surrogate`` row
   * - S4. A fixed corner correction {1, v, v², t, v·t} cannot follow delay from 1.71 to 5.5 V: a quadratic through the ss minus tt delay misses by 6 % of the ss delay at 2.4 V, and more samples do not reduce it.
     - A Gaussian-process residual per corner, fitted to that corner's own points, whose variance enters the sampler's score.
     - not built yet (surrogate); the rule stands in the ``plan:surrogate`` row

Changes since the review
------------------------

The I-V tables were first planned from ``.dc`` sweeps. Under ``hsa`` each
``.dc`` point of this pad takes about 60 Newton iterations, so a 397-point
sweep of three states would cost about 18 minutes a deck, and the tables come
from quasi-static transient ramps instead (``doc/method.rst``). The change
went to a reviewer who had no part in it, with the plan and the change, and
who ran short decks of their own (not kept in the repository). The findings
and the cases that held are below.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1.1. The cost does not fit the plan's CI budget. A ramp took 20 s at 3.3 V and 26 s at 5.5 V and -40 C, an ``.op`` 1.3 s and up to 5.6 s. The plan's first round (41 points of three ramps) is about 43 core-minutes against 30, the ``tables`` bench's 300 ``.op`` cost 28 minutes at 5.5 V and -40 C, and a Monte Carlo sample costs about 26 s, not 14 s.
     - high
     - The CI request, the bench's rows and the Monte Carlo sample are sized from measured costs before they are built: the bench simulates the knee rows, the full-scale points and a fixed subset of the others at each further corner.
     - not built yet: the ``plan:budget`` row of ``signoff/pending``. Today's CI is timed in ``doc/results.rst``
   * - C1.2. ``linearize`` moved every row off the solved points. ngspice's start-up steps put the solved points 0.28 us past each grid time, so each row was read 0.72 of the way along a 1 us chord. On the clamp knee that missed ``.op`` by 6.7 % at -0.5 V (tt, 3.3 V, 25 C) and by 21 to 51 % near -0.4 V (tt, 5.5 V, -40 C), 1.3 table tolerances, while the solved points agreed with ``.op`` within 0.1 %.
     - medium
     - The tables use the solved points, and the off ramp is interpolated onto each driving ramp's voltages (the states' time points agree within 0.5 ns).
     - ``tests/pad.rs``: the off ramp's own point nearest -0.5 V against a separately written ``.op`` deck within 1 %
   * - C1.3. At the default ``reltol`` the weak mode's ``[Pullup]`` beyond the rail, a difference of two currents of about 1.6 A, has a numerical step of 11 uA (2.7 table tolerances at 5.5 V, -40 C) that ``reltol = 1e-5`` removes at about 30 % more cost.
     - medium
     - The I-V decks of the weak and open-drain modes run at ``reltol = 1e-5``, with a weak-mode ``.op`` check at -VDDIO / 2. The strong mode built today subtracts currents of at most 3.3 A at 3.3 V, and its rows agree with ``.op`` within 0.16 of the bench bound.
     - not built yet: the rule stands in the ``plan:modes`` row
   * - Held: the displacement current (13 nA at VDDIO / 2 against 0.19 nA from ``.op``), the sweep direction (up and down ramps agree, no latch state carried), ``alter`` and ``option temp`` between points (bit-identical to a fresh deck), the operating point at PAD = -5.5 V, the sense sign and the off subtraction.
     - 
     - 
     - ``tests/pad.rs`` (temperature in the loop, the separate ``.op`` deck)

The waveform slice (V-T tables, ``[Ramp]``, C_comp and the step study) went
to a reviewer who had no part in it, with the plan, the issue and the code,
and who ran short decks and probes of their own (not kept in the repository).
Its findings are below.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1. Row and bench tolerances took 1 % and 5 % of the absolute pad voltage, so a table into 50 ohm to VDDIO was held at 1.3 % of its swing where one into VSSIO was held at 0.2 %, and 13 rows lowered by 5.8 % of the swing passed the bench. A 41 mV weak edge into VDDIO would pass as a flat line.
     - medium
     - Both take the point's voltage across the fixture (PAD less V_fixture).
     - ``tables::waveform`` unit test on a 41 mV edge below a 3.3 V fixture; bench unit test of the bound across the fixture, just inside and just past it
   * - W2. The CI time table predated the waveforms, the waveforms bench and the swapped-edge faults, and the netlist fault now also reruns the waveform and C_comp decks.
     - medium
     - The table was measured again on two cores.
     - ``doc/results.rst``, CI time
   * - W3. ``benches/tables.py --part iv`` refused a model without ``[Ramp]``, so an Input model could not be benched and a waveform fault would crash the I-V rows.
     - low
     - The I-V part reads only what it compares.
     - bench unit test: a model with no C_comp, ``[Ramp]`` or V-T tables passes the I-V reading and fails the full one
   * - W4. The rising ``[Ramp]`` takes its 80 % point on the slow tail: 12.0 ns at ff against 4.2 ns at tt in the crossings of the step-study run named in ``doc/results.rst``, so a fast corner can show a slower ramp.
     - low
     - The specification's 20 to 80 % definition stands. The build report gives both crossing times of each ramp, so the envelope can see where the 80 % point falls.
     - ``build/report/tables.md``
   * - W5. The study left out ``trtol``.
     - low
     - ``trtol`` is in the request, and the study runs its choice again at ``trtol = 1``.
     - ``doc/results.rst``, time-step study
   * - W6. C_comp took its closing DC current from one point, where trapezoidal integration leaves the current alternating by about 15 nA, which moved C_comp by 0.25 %.
     - low
     - Each level's current is the mean over its quiet span.
     - ``tables::waveform`` unit test with a current alternating by 100 nA after the step

The corner envelope (the shared I-V span, the exact envelope, joint rows, the
per-corner models and the check against the named runs) went to a reviewer
who had no part in it, with the plan, the issue and the code. The reviewer
probed the envelope with synthetic curves of their own (not kept) and used
the crossing times of the step-study run for the ``[Ramp]`` case. The I-V
span differs from the plan's Decks table, which still gives the ramp as
-VDDIO to 2 VDDIO; the plan is not ours to edit, so this table and
``doc/method.rst`` record the change.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1. ``[Ramp]`` min and max came from the runs of the latest and earliest 50 % crossing. At ff the rising edge into VSSIO crosses 50 % first (2584.6 ps against 2730.0 at tt) but reaches 80 % only at 12.0 ns on its slow tail (W4), so its 20 to 80 % rate is about a quarter of typ's and the max column would have been the slowest edge.
     - medium
     - ``[Ramp]`` min and max are the slowest and the fastest 20 to 80 % rate over their columns' runs, as IBIS takes the smallest and largest values there. The runs are named in the report and the ``[Notes]``, and the report gives the 20 and 80 % crossings of every column.
     - ``tables::envelope`` unit test on synthetic runs in both corner orders; ``pad-tables check`` compares ``[Ramp]`` min and max with the named runs and requires them to be the slowest and fastest
   * - E2. Where a source and a sink of one size meet (run a 2v on -1 to 1 V, run b -1 A), the row at the meet took the new run's value, so the column read -1 A at 0 V where run a gives 0, an error of up to twice the current at the meet.
     - low
     - At such a meet the column keeps the old run's value at the meet and steps to the new run's value 20 uV later. On this pad such meets lie at the zero of a driver table or in leakage, at a few nA.
     - ``tables::envelope`` unit test on that case: 0 A at 0 V, +1 A at the meet and -1 A after the step
   * - E3. The ground clamp table ended at the typ supply, so at the max column's 3.6 V the pad from 3.3 to 3.6 V lay outside both clamp tables.
     - low
     - The ground clamp spans -top to top, and every column of a lower supply holds its value at its own VDDIO above it, as the power clamp carries the rest. The reference bench reads the ground clamp above VDDIO at VDDIO likewise.
     - ``tables::iv`` unit test of the hold; bench unit test of the ground clamp above VDDIO
   * - E4. The ``[Notes]`` said the I-V columns take the least and greatest current, which below 0 V is the wrong way round (-70 mA is greater than -90 mA).
     - low
     - The notes say current magnitude.
     - the written sample's ``[Notes]``
   * - E5. On an exact tie over a span the run that already held the column kept it, where the comment said the earlier run wins. The values are the same either way; only the name in the report differs.
     - low
     - The comment and ``doc/method.rst`` now say that the run holding the column keeps it, and the earlier run takes it at the first row.
     - ``tables::envelope`` unit test of a tie
   * - E6. (found by the build of the default request, after the review) The I-V min column is pointwise over every run, but each edge's waveforms are one run. The falling min run is fs at 3 V and 125 C, the weakest pull-down, whose pull-up is stronger than the envelope's (sf there), so its table starts into 50 ohm to VSSIO at 1.198 V where the min I-V columns give 1.082 V, 10.75 % of the swing. The rising min run into VDDIO is off by 6.30 % the same way.
     - medium
     - The min and max edges are played back from composite switching with the column's own I-V tables (T1). In the default build those two ends now lie 0.007 % and 0.004 % of the swing from their I-V levels, and every min and max end within 0.058 %.
     - the consistency rows of ``build/report/tables.md``, which send any end past 2 % to the pending list; the default run in ``doc/results.rst``
   * - Held: the ramp span reaches -top to 2 top on both axes at 3.0 and 3.6 V exactly; the ground clamp hold plus the power clamp add back to the run's own off current; spans map back to the runs given; every column's first and last row is a number; a V-T column of a shorter window holds within its settle limit; each column's settled level is checked against its own I-V tables at its own V_fixture; one run gives both fixtures of an edge's column; C_comp takes the smallest and largest; an empty candidate set, a non-finite crossing and an edge that never crosses stop the build; the exchanged-column fault is caught with min and max at one supply.
     - 
     - 
     - unit tests in ``tables``, ``tables::envelope``, ``tables::iv`` and ``checks::columns``

The I-V surrogate changed the plan's representation. Its first build went to
a reviewer who had no part in it, with the plan, the issue and the code, and
the changes that followed went to a second such reviewer, who also had 88
simulated tt points over the default range (VDDIO 1.65 to 5.5 V, -40 to
125 C) and probed the fit with a harness of its own (not kept in the
repository). The first review's findings are U1 to U6, the second's X1 to X7.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1. The clamp knees and currents move strongly with temperature, about -2 mV/K, so leave-one-out at temperatures off the training points missed by about 3.6 bench bounds.
     - high
     - The clamps' conduction beyond the rail is also held as voltages at fixed current levels (X1).
     - as X1
   * - U2. The CI request's pass rested on adaptive points 0.8 C from the unseen temperatures: the distance rule weighs VDDIO and temperature alike although the tables hardly depend on VDDIO.
     - high
     - None. The rule is the issue's (a tenth of the range in normalised distance). In the CI run of ``doc/results.rst`` the nearest training point to the unseen point at 63.75 C lies at 66.11 C (distance 0.128), while the unseen point at 21.25 C has none nearer than 0.354 and gives the worst ratio of three of the four tables.
     - ``build/report/unseen.md``, which gives each point's nearest training point
   * - U3. The score's variance was overconfident, and the sampler never stops at 0.3 of the table tolerance.
     - high
     - Each process's variance is scaled by its leave-one-out calibration where that exceeds 1. The sampler still runs to the request's point count (X5).
     - ``surrogate::fit`` unit tests; the rounds in ``build/report/surrogate.md``
   * - U4. ``predict`` refitted with whatever request it was given, so another range or ramp put the training tables on the wrong grid.
     - high
     - The training file's first line holds the kit, mode, corner, VCCD, range and ramp step, and ``predict`` refuses a request that differs (X4).
     - ``surrogate`` unit test; ``tests/predict.rs``
   * - U5. Unseen points were not checked against the first grid, so a request could put one on a training point.
     - low
     - The request is refused when an unseen point lies within a tenth of the range of a first-grid point.
     - ``config`` unit test
   * - U6. ``predict`` refused supplies at or below the axis's absolute part (1.485 V).
     - low
     - The axis is absolute beyond the rails and normalised between them, so any positive supply up to the extent is read.
     - ``surrogate::represent`` unit tests
   * - X1. At a fixed voltage beyond the rail the clamp current falls by decades from -40 to 125 C (the power clamp at -0.8 V, 3.3 V: 80.6 mA at -40 C, 1.1 mA at 100 C), so the absolute axis holds the knees over VDDIO only. The power clamp missed by 4.0 bench bounds at 24 greedy points and 1.61 at 51.
     - high
     - Each clamp's conduction beyond its rail is held as the voltage at which it reaches each of a fixed set of current levels (100 uA to 0.5 A), which moves almost in proportion to temperature. In the same offline study the clamps then came within 0.63 bounds at 21 points.
     - ``surrogate::represent`` unit tests (a knee that moves, levels out of order, the round trip); ``tests/pad.rs`` round trip of a simulated ramp; the ``unseen`` rows
   * - X2. The reciprocal absolute temperature as the fit's input was worse than temperature itself on 13 to 17 of 20 random 24-point sets, stretched the cold end by 1.7 and lost exactness on a table bilinear in temperature.
     - medium
     - Temperature is normalised to the range, as the plan has it.
     - ``surrogate`` unit test of a table bilinear in the fit's inputs
   * - X3. Ramp steps of 10 mV beside the rails fixed an error of the probing harness's straight-line reference, not of the training tables: a monotone cubic through every fourth 10 mV point came within 0.11 of the bound, and the finer ramps cost 72 % more.
     - medium
     - Training ramps take steps of at most 40 mV, read with the monotone cubic.
     - ``tests/pad.rs`` round trip of a 40 mV training ramp within a tenth of the table tolerance
   * - X4. The training file did not record VCCD, the mode or the kit, so ``predict`` with VCCD 1.95 V read a file trained at 1.8 V and wrote 1.95 V into ``[Notes]``.
     - medium
     - as U4
     - as U4
   * - X5. In the first adaptive round the score ranks candidates no better than chance (rank correlation -0.01 at 9 points, 0.71 at 24, 0.34 at 51), and it never falls below the stop level.
     - low
     - None. The issue sets the score-driven rounds. The default request budgets 51 points, and the report gives each round's scores.
     - ``build/report/surrogate.md``
   * - X6. ``predict`` refuses a supply above 1.1 times the range's top, and inside that the ``[Notes]`` gave no measure of an extrapolation's quality.
     - low
     - The refusal names the axis's extent. An extrapolated point's ``[Notes]`` give its score.
     - ``tests/predict.rs``
   * - X7. ``predict --temperature -55`` was refused by the argument parser.
     - low
     - Negative values are accepted.
     - ``tests/predict.rs``
   * - Held: an absolute far part for the drivers against a normalised one (no better on 12 random sets), the variance level after calibration (26 of 64 test points beyond one standard deviation, none beyond three), the axis covering -VDDIO to 2 VDDIO up to 6.05 V, and the unseen points' spacing from the first grid and the candidates.
     - 
     - 
     - ``surrogate::represent`` and ``surrogate`` unit tests

The current levels of X1's fix went to a third reviewer who had no part in
them, with the same 88 simulated points and the default run's files, and who
probed with a harness of its own (not kept in the repository).

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1. The levels stopped at 0.5 A, so above it the table came from the grid alone and stepped at the joint. Trained on the CI range and predicted at 3.3 V, -40 C (extrapolated, score 85), the current fell by 6.4 % just past the top level and missed by 1.33 bounds at -1.0 V. Inside the range the ground clamp's worst rows lay just past 0.5 A (0.56 and 0.71 bounds at 9 and 18 points).
     - medium
     - The levels reach up to one step below the least current that the training tables carry at the axis's end (6.2 A for the ground clamp and 3.5 A for the power clamp on the default request).
     - ``surrogate::represent`` unit tests (the top level, a weaker table in either order); the ``unseen`` rows
   * - L2. Both joints stepped backward: just inside the lowest level a grid point carried 115 uA, and just past the top level the current fell outward by 0.2 to 0.4 %, each under 0.08 bounds.
     - low
     - The merge leaves out grid points beyond the top level's voltage that carry less than it, and inside the lowest level's voltage that carry more.
     - ``surrogate::represent`` unit test of a merged clamp that never steps backward
   * - L3. Pooling draws a vertical step where the true table has none. At 21 points it shifted 15 of 67 test points by up to 4.3 mV; at 1.65 V, 0 C three levels fell within 0.85 mV, and the row at -0.6691 V read 1.268 mA against 0.956 mA (33 %, but 0.24 bench bounds, as 1 % of full scale there is 1.3 mA).
     - low
     - None. The report gives the largest shift at each unseen point, and at the default request's 51 points it is zero at all eight.
     - ``build/report/surrogate.md``
   * - L4. A range whose top supply is below about 1.73 V could not be fitted, as the 1.65 V, 125 C power clamp reaches 0.5 A only beyond that axis's end.
     - low
     - The top level follows the training tables (L1), so a range is refused only if a table carries less than 100 uA at the axis's end.
     - ``surrogate::represent`` unit test
   * - L5. The drivers' regions beyond the rail now hold their worst rows. In the offline study they missed by 1.06 (pull-down) at 24 points, and by 1.19 and 1.01 (pull-up) at 27 and 36; the default run's worst pull-up row (0.695) also lies there. The reviewer proposed levels for the drivers too.
     - medium
     - None yet. Beyond the rail the pull-down's current falls outward by up to 13 % and the pull-up's by up to 32 % in the default run's training tables (the clamp's off current is taken out of both), so neither can be held as voltages at levels. The default request's 51 points hold them within 0.70 of the bound.
     - the ``unseen`` rows; the default run in ``doc/results.rst``
   * - Held: the slope through which a level's voltage error is judged (at most 1.36 times too small, 1.03 at the end levels), one level set for both clamps at every temperature (adjacent levels at most 34.4 mV apart across the 125 C plateau), pooling never moving a written row past the bound, and the score rising with the miss at extrapolated points.
     - 
     - 
     - ``surrogate::represent`` unit tests

The planted faults that ran the whole I-V bench at tt were moved to rows that
compare a subset of rows there (``pulldown_ratio_subset`` and
``pullup_ratio_subset``). The change went to a reviewer who had no part in
it. It reworked the reference model of the CI build with the bench's own
``subset`` and ``worst`` functions, with no ngspice run, and also read the
reader's new reference keywords.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1. The subset compared only pad 0.032 and 3.242 V inside the pull-down's working range, and 3.267 V inside the pull-up's. A series resistance of 2 ohm in the pull-down gave 2.94 on every row and 0.65 on the subset; the subset row failed only from about 3.3 ohm, the full row from about 0.6 ohm (the reviewer's rework on the CI build's tt model, the interpolated clean table standing in for ngspice).
     - medium
     - The subset keeps each driver's rows nearest a quarter, a half and three quarters of VDDIO, and the limit rises from 30 to 40 operating points (339 for every row at tt). In the same rework 2 ohm then gives 1.70 on the subset and 2.94 on every row, and 1 ohm gives 0.89 and 1.59, so the subset row fails from about 1.1 ohm. Every row stays the finer check and stays a spec row at tt. The pull-down length fault is now caught at 0.79 V (8.73) as well as at 6.6 V.
     - ``tables`` bench unit tests of the fixed rows; the three faults' subset ratios in ``doc/results.rst``
   * - F2. The subset's knee row was picked from the model under test, so a fault that flattened the pull-down from -0.818 to -0.568 V moved the pick to -0.418 V and scored 0.00 on the subset against 3.65 on every row.
     - medium
     - Each table also keeps the row nearest -0.6 V in its own convention, where the clamp knees sit, whatever the model's shape.
     - ``tables`` bench unit test of a smoothed knee and of a step, in which the fixed rows stay
   * - F3. A writer fault that rounds voltages so two rows share one stops the subset with an error, which signoff does not count as a catch; every row gives 4.05.
     - low
     - None. Repeated voltages are a garbled table, and the bench stops on one by design, which fails the row in sign-off. No planted fault writes them.
     - ``tables`` bench unit test of a repeated voltage
   * - F4. ``doc/design_review.rst`` still named the ``pulldown_ratio`` and ``pullup_ratio`` rows for R1 and R7, and a commit message gave 175 operating points for every row, which is the row count.
     - low
     - R1 and R7 name the subset rows, and the method gives 339 operating points.
     - this table
   * - Held: the subset row is never looser than the full row (its full scale comes from 0 and VDDIO, where both drivers peak), the three faults' margins, faults confined beyond the rails (the end and knee rows sit there), the argument tests, the four reference keywords each read into its own slot, the typ value required and NA allowed for min and max.
     -
     -
     - ``tables`` bench and ``tests/ibis.rs`` unit tests

Third reading: waveform surrogate, composite columns, CI sample
---------------------------------------------------------------

A third reading of the plan covered the waveform surrogate, the min and max
V-T columns and the corner sample in CI, with nothing simulated. Its five
cases and where each stands:

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1. No run is latest at every crossing: at 3.3 V and 25 C, rising into VSSIO, ss crosses 50 % last but 80 % first, so a min column with one named run's switching lands 6 to 7 % early against sf in an unlike load.
     - high
     - The switching coefficients are an envelope over the runs of a column, and the report names the run behind each time span.
     - the ``bracket_*`` rows of the ``playback`` bench at every signoff corner and in the hl and lh step, and the bracketing of each column in its fixtures in ``build/report/tables.md``
   * - T2. A V-T row judged at equal times asks far more than the crossing bound, the 80 % anchor jumps across the knee, and solver noise crosses 0 % several times before the edge.
     - high
     - Rows are judged after the best shift within the crossing bound, and every gated figure enters the sampler's score against its own bound. The anchors and the separate knee level were later replaced by voltages on an aligned axis (T6 below).
     - the ``unseen`` bench's rows and crossings at tt, and the round-trip tests of ``surrogate::shape`` on simulated edges and on a synthetic knee with a tail
   * - T3. CI cannot hold the waveform surrogate and the corners on 2 cores at about 2 core-minutes a training point.
     - high
     - The CI request's envelope point lies at the centre of its first grid, so its waveform and C_comp decks are the build's, and the CI budget is recut from measured costs.
     - the CI time table in ``doc/results.rst``, measured with ``taskset -c 0,1``
   * - T4. A CI sample of sf, fs, hh and ll leaves out the corners that set the V-T and C_comp columns.
     - medium
     - The sample is chosen per table kind: ss and ff for V-T and C_comp, sf and fs for the drivers, hh and ll for the clamps.
     - not built yet (the corner surrogate, ``plan:surrogate``)
   * - T5. ``pad-tables predict`` cannot make composite V-T columns with no run if they need a transistor-level playback.
     - medium
     - A behavioural deck with no transistor netlist, or a one-node integration in Rust compared once with it. The build uses the behavioural ngspice deck (about a second), and its pieces in ``playback::composite`` take tables and coefficients alone, with no run, so ``predict`` can call them once the corner surrogate gives it min and max columns. No Rust integration was written.
     - ``tests/playback.rs`` (the same deck gives back a model's own crossings); ``predict`` calling it: not built yet (``plan:surrogate``)

Waveform surrogate
------------------

The first form of the edge followed the plan: the log crossing times of 41
fractions of a knee level read at twice the 50 % time, voltages between
them, and the tail after the knee at fixed log times. It went to a reviewer
who had no part in it, who ported it to Python and ran it over the 252
simulated edges of a default build, with no ngspice run. The CI request's
first build with it then missed the unseen rows, which gave T6.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T6. The rising edge into VSSIO steps to about 17 % of its swing near 1.6 ns and holds there for half a nanosecond before the main rise, so each anchor near the plateau crosses before or after it as the plateau moves. Unseen at (3.15 V, -5 C) on the CI build, the 20 % crossing missed by 1.24 times its bound and ``[Ramp]`` by 2.69 times.
     - high
     - The edge is aligned by the mean log crossing time of 201 fractions from 10 to 60 %, which moves by at most a jump over their count, and held as voltages at fixed log-time offsets from it. The knee is then among the voltages and needs no figure of its own.
     - ``surrogate::shape`` test of a plateau rising through the 20 % level (the crossing jumps by a quarter of the delay, the alignment by under a fiftieth of that), and the ``unseen`` rows
   * - D1. At tt, 3.3 V and 25 C the 80 % crossing lies between two anchors 0.29 apart in log time, so it is set by the voltages between them and by the knee, whose spreads the score never read. Lowering those voltages by 1 % of the swing moved the crossing by 2.97 times its bound.
     - high
     - The score reads every voltage sample against the larger of 1 % of the swing and the edge's move in 5 % of the time, and each timed crossing against its own drift on log time.
     - ``wave_score`` in ``surrogate``; the ``unseen`` crossing rows
   * - D2. ``[Ramp]`` divides by the 20 to 80 % time, so crossings that each err by their full bound in opposite directions miss it by 5.3 times at 3.0 V, -40 C, and nothing scored it.
     - high
     - The score adds the spread of the 20 to 80 % time from the alignment and both crossings' drifts.
     - ``wave_score``; the ``unseen`` ``[Ramp]`` rows
   * - D3. Anchors that a fit left out of order were raised by 1e-9 in log time, and three rows then rounded to one time, which the writer refuses.
     - high
     - The anchors are gone, and a rebuilt edge drops points closer than 2e-5 of their time, which six written digits tell apart.
     - ``surrogate::shape`` test that rebuilt rows differ in six digits; the CI build's first unseen model, which the writer refused for this before the fix
   * - D4. Row selection holds voltages, so on the slow tail it moves the 80 % crossing of an exact simulated edge by up to 0.72 times its bound at tt and 1.45 times at ff, 3.6 V, -40 C.
     - medium
     - A predicted table keeps a row at each edge's 20, 50 and 80 % crossings. The build's own tables are selected as before; their crossings will be judged by the playback bench.
     - ``tables::waveform`` test of the added rows; the ``unseen`` crossing rows. The build's tables: not built yet (``plan:playback``)
   * - Held: the round trip of all 252 edges of the default build through the first form gave a worst crossing ratio of 0.025 and a worst ``[Ramp]`` ratio of 0.029.
     -
     -
     - the reviewer's port, with no ngspice run

The aligned form went to a second reviewer who had no part in it, with the
CI build, the default build being made and the simulated runs of an earlier
default build. It ported the form to Python and refitted the surrogate with
points left out in a copy, with no ngspice run. Its four cases:

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1. Aligned on 10 to 60 % of the swing, an edge whose knee falls inside that band takes crossings on the slow tail into its alignment, so the main rise sits at different aligned times near 4 V and near 5 V, 100 C, and their blend draws a bump. The default build missed the unseen 50 % crossing at 4.5 V, 116.75 C by 7.93 times its bound and rows by 5.54.
     - high
     - The band is 26 to 38 %, on the main rise in every run of the default build (the plateau at most 24 %, the knee at least 42 %). In the default build at 05c1c14 that crossing misses by 3.14 and no row there by more than 0.45. The knee lies near half the swing at that point, so the 50 % crossing sits on the tail; the miss stays in ``doc/results.rst``.
     - ``surrogate::shape`` plateau test in the band; the default run in ``doc/results.rst``
   * - E2. The score timed a crossing through the slope at the mean's own crossing, so it missed a plateau or knee within one deviation of a timed level: at 4.5 V, 116.75 C it gave 0.78 against a miss of 7.93, and with one of 51 points left out at 2.49 V, 17 C the 20 % crossing missed by 3.2 with a term of 0.14.
     - high
     - Each crossing is timed on the edges two deviations above and below the mean, and ``predict`` names a point's score in the model's notes when it exceeds 1. The default build's unseen points score 2.06 to 4.42 with this (0.99 to 2.12 before).
     - ``wave_score``; the scores in ``build/report/surrogate.md`` of the default run
   * - E3. The CI gate passes, but with one of 11 CI points left out the 80 % crossing at 3.51 V, -4.26 C missed by 3.8 and ``[Ramp]`` by 6.2, and the CI range holds neither the plateau at 20 % nor the knee at 50 %.
     - medium
     - None in CI, whose time holds the first round and one unseen point. The default build trains the whole range and its unseen figures, misses included, stand in ``doc/results.rst``.
     - the default run in ``doc/results.rst``
   * - E4. Points closer than six digits can tell apart were dropped from the later one, so in 0.07 % of alignments the end row itself went, a table ended 1.6 ps short of the others and the bench stopped for every point.
     - low
     - The earlier point is dropped and the end stays.
     - ``surrogate::shape`` test of a sample just short of the end

Playback and composite columns
------------------------------

The behavioural driver, the composite min and max columns and the wider
playback bound went to a reviewer who had no part in them, with the CI build
made by the new code and the transistor runs of the prototype. It played every
driver of that build into the playback load and ran one ss pad with the
bench's own deck. Its five cases:

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1. At 5 % the composite min column fails bracketing: on the falling edge the ss pad crosses 20 % of VDDIO at 6.450 ns and the min column at 6.098 ns, 5.47 % of the delay early (1.09 at 5 %, 0.73 at 7.5 %). The composite is only 0.8 % slower than the ss driver alone, so it cannot cover the driver's own early error, which the wider bound was measured for.
     - high
     - The wider bound is stated for bracketing as well, with this figure in its measured reason (``doc/method.rst``, Playback). A row against each corner's own driver was not added.
     - the ``bracket_min_falling_ratio`` rows at every corner
   * - P2. The composite lies far outside every run in the fixtures, which the one-sided figures read as zero: the min column's falling edge into VDDIO reaches 80 % of its swing at 12.81 ns against 9.44 ns for the slowest run, because the slowest run's coefficient drives the weakest envelope I-V tables, so the two add.
     - medium
     - The plan defines the min column as both envelopes together, so the composite stays. The report now gives the other side too, as how far the column crosses beyond the farthest run. In the CI build the min column falling into VDDIO lies 4.66 bounds beyond its latest run. No limit is set on it.
     - the bracketing table of ``build/report/tables.md``, and the ``tables::envelope`` test of both sides, whose figures are worked out in its comment
   * - P3. ``[Ramp]`` min and max disagree with their own composite tables: the min falling rate from ff is 0.219 V/ns, the min column's own table into VDDIO 0.151 V/ns, 31 % slower.
     - medium
     - ``[Ramp]`` min and max are taken from the column's own played-back edges.
     - ``pad-tables check``, which plays each column back and requires its written ``[Ramp]`` to match
   * - P4. A column of one run still differed from that run's own edges: in the CI request ff's max column falling into VDDIO reached 80 % at 9.693 ns against 9.442 ns in typ, because the coefficients are solved on the run's dense curves and played on the reduced tables.
     - low
     - A column of one run keeps that run's own waveforms. With several runs the reduced tables' error on the slow tail stays.
     - the CI build's per-corner models, whose min and max columns equal typ
   * - P5. The runs named behind each time span were mostly noise: 334 spans over 7 runs, 220 of them where the coefficient lies within 1e-3 of 0 or 1.
     - low
     - A run keeps a coefficient until another is beyond it by 1e-4. The CI build then names 222 spans.
     - ``playback::composite`` test of two runs 1e-5 apart in both orders, and one just past the slack
   * - Held: the composite levels meet their own I-V levels within 0.11 % of the swing, ``pwl()`` extends past the end rows as the solve assumes, the grid resolves the fastest edge to 0.3 ps, the driver's time origin matches the bench's, and the typ drivers' errors in the playback load reproduce the prototype's at all seven corners.
     -
     -
     - the reviewer's runs

CI recut
--------

The recut of CI (one deck for every analysis of a corner, kept reference runs
of the benches, the I-V tables alone for the netlist fault, the CI request's
2 x 2 grid with the mean's terms set by one rule, and the playback bound by
class) went to a reviewer who had no part in it, with the plan, the code
before the change and the measured deck costs. It ran two whole-pad decks at
tt, 3.3 V and 25 C (the old waveform deck and the new deck of every
analysis), small ngspice decks of each new construct, a bench under signoff
that printed its header, and the term rule in Python. The new deck's
crossings agreed with the old deck's within 0.0001 ps, its voltages within
0.6 uV, and ``option reltol`` in the control block, ``alter @vout[pwl]`` and
the B-source fixture each gave the same output as the construct they replace.
Its six cases:

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1. The caps leave out decks and assume that two cores split work evenly. The CI centre needs a deck of its own ramps (about 61 core-s), since the build's ramp (-3.3 to 6.6 V) does not cover the training span (-3.96 to 7.26 V). Nine corner decks of 160 core-s on two workers take five rounds, 800 s against a cap of 12 min, and four training decks and the centre's ramps take 381 s against 5.5 min.
     - high
     - The training's first round runs in the same batch as the corners' decks, so the 14 decks pack onto both workers. The caps stay as the plan gives them, and the CI time table gives each step as measured; ``budget:ci-time`` holds the figure where the run misses 41 min.
     - the CI time table in ``doc/results.rst``
   * - V2. Items still to come grow the spec rows past their cap: unseen rows at ss and sf add about 383 core-s, and the tests step already measured 364 s against 6 min.
     - medium
     - None in this change, which holds what CI holds today. The issue that builds the corner surrogate sizes its unseen rows in what CI samples.
     - the CI time table of that issue
   * - V3. A named cargo profile writes to ``target/NAME/``, so the fault commands that run ``target/release/pad-tables check`` would run the clean binary and the two round-trip faults would no longer print "changes it"; every dependency would also build again in each copy.
     - medium
     - No named profile is used. Of the settings tried, incremental release builds made a fault's rebuild no faster (54.9 s against 48.4 s after the swapped-edges patch, on two cores), so the release profile stays as it is and every fault runs ``target/release/pad-tables``.
     - the rebuild times in ``doc/results.rst`` (CI time)
   * - V4. The bench key hashed the header and one library file, but the header signoff writes has 13 ``.include`` lines of model files and no ``.lib`` line, so a kit changed in place would reuse old reference runs.
     - medium
     - The key replaces every path of an ``.include``, ``.inc`` or ``.lib`` line by the hash of that file's own keyed text, down through every file it includes.
     - ``benches/test_kept.py``: one byte changed in the header, the netlist, the clamp file, the library, a model file and a file it includes is a miss
   * - V5. The 7.5 % class is wider than its measured reason: the typ drivers were early by 5.1 to 6.2 % on the falling 20 % crossing alone, and every other crossing was within 2.6 %. A falling 50 % crossing 6 % late would pass.
     - low
     - None in this change: the class follows the plan's own review (F4 of its fourth reading), which sets it by edge and drive mode. The bench logs each crossing's ratio and share, so a falling 50 or 80 % crossing that passes only on 7.5 % can be read off, and narrowing the class to the falling 20 % crossing is left open.
     - the playback rows; the bench logs each crossing's ratio and share
   * - V6. The default request's training file cannot stay byte-equal across the new deck: its ninth digits move (a start level of 0.726860125 against 0.726860126).
     - low
     - The training file is compared for the term rule alone: the rule's branch on the old deck code, with the old build's cache, rebuilt the default request's training file byte for byte. The new deck is judged by ``benches/compare.py`` against the old build.
     - the comparisons in ``doc/results.rst`` (CI time and the one-deck build)

Sampler rounds in the CI request
--------------------------------

The CI request trained its corners and centre alone, and at (3.45 V, 40 C)
its 80 % crossings on the slow tail missed by 2.21 and 1.96 bounds. The change
adds three sampler rounds of two points from 128 candidates and that point to
the unseen list. A first form also fitted the edges' voltages with a constant
mean. One reviewer who had no part in it judged both against the direct runs
of two 3 x 3 grids and the sampler's studies, with the bench and a Python copy
of the fit. Its five cases:

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Y1. Both CI points pass, but probe points inside the range still miss: (3.3 V, 55 C) by 2.94 on the falling ``[Ramp]`` with the constant mean, and (3.6 V, 25 C) by 4.04 with the rule's mean.
     - high
     - None found in this change. The misses stand in ``signoff/pending`` as ``surrogate:slow-tail`` with each figure.
     - the probe table in ``doc/results.rst`` (Surrogate on the slow tail)
   * - Y2. Three rounds take the run to about 55 to 58 minutes, and with 32 candidates the ``pullup_ground_reference`` patch moves the third round's picks, so two faults simulate new decks and the run passes 60 minutes.
     - high
     - 128 candidates, with which that patch keeps every pick and its decks come from the copied cache. The run is timed and ``budget:ci-time`` holds the figure.
     - the CI time table in ``doc/results.rst``
   * - Y3. The constant mean is not better in general: on the CI range's 3 x 3 grid it turns a pass at (3.45 V, 40 C) into misses up to 1.72, and in leave-one-out on the default build's 51 points the rising edge into VSSIO misses at 6 points against 4.
     - high
     - Dropped. Every process keeps the mean of ``fit::mean_terms``.
     - the reviewer's leave-one-out run; the default request's unseen rows, unchanged
   * - Y4. No test would notice the constant mean reverted.
     - medium
     - Void with Y3, as the constant mean was dropped.
     - none needed
   * - Y5. The sampler stopped at its count with its worst candidate at 4.87, which the plan lists as a miss of the model, but the build lists nothing and ``predict`` writes such a point without refusing it.
     - medium
     - Not built in this change. ``plan:stopping`` in ``signoff/pending`` holds it.
     - ``signoff/pending``
