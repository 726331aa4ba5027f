Results
=======

I-V tables at tt
----------------

``pad-tables build configs/ci.toml`` characterises ``gpiov2_strong_fast`` at
every corner at VDDIO 3.3 V, VCCD 1.8 V and 25 C. The build report
(``build/report/tables.md``) of that run at commit ac42125 gave these tables
for the tt model, ``gpiov2_strong_fast_tt.ibs``. They are the same rows as
before the corners were added, since that point's ramp did not change.

=================  ====  ==============  ====================================
Table              Rows  Full scale      Worst interpolation miss / tolerance
=================  ====  ==============  ====================================
``[Pulldown]``     43    76.3 mA         0.995
``[Pullup]``       45    36.6 mA         0.918
``[GND Clamp]``    44    333 mA          0.816
``[POWER Clamp]``  43    84.0 mA         0.566
=================  ====  ==============  ====================================

``signoff sim signoff/gpiov2.toml tables --corner tt`` compared the written
tables with ``.op`` runs of the kit netlist at every row. The worst ratio of
error to bound was 0.0037 for ``[Pulldown]`` (at -2.568 V), 0.16 for
``[Pullup]`` (at -1.117 V), 0.0059 for ``[GND Clamp]`` (at -0.693 V) and 0.019
for ``[POWER Clamp]`` (at -1.117 V). Before the tables were taken from the
solved time points (design review C1.2) the same comparison gave 0.032, 0.089,
0.13 and 0.26.

Corners and the envelope
------------------------

``pad-tables build`` ran the default request at commit ac42125 on this
8-core machine: nine corners, each with an I-V, a waveform and a C_comp deck
of seven points (typ at 3.3 V and 25 C, and 3.0 V and 3.6 V at 125, 25 and
-40 C). The first window of all 27 decks took about 28 minutes on seven
workers. At 160 ns every corner's falling edge into 50 ohm to VDDIO at 3.0 V
and 125 C still ended 0.62 % (ff) to 1.02 % (ss) of the swing from its DC
level, against the 0.5 % limit, so all nine waveform decks ran again at
320 ns, which took 11 min 55 s on nine workers (88 minutes of processor
time). A run at 320 ns settled at every point, so the default request now
starts there, and a build of it runs the 27 decks once (the decks are the
same, so that build took every result from the cache and wrote the same
file).

The README's command (``cargo run --release -- build``) on a clean clone of
commit 06f7523, with an empty HOME and six cores (``taskset -c 2-7``), ran
the 27 decks once at the 320 ns window in 22 min 36 s (130 minutes of
processor time) and wrote an envelope file equal to the sample. On a clean
clone of commit 380b007, where the build also trains the surrogate, the same
command took 32 min 23 s (180 minutes of processor time). It wrote the same
envelope file, and a training file equal to that of the surrogate run below.

The report names the runs below as the ones that set each column over most of
its span. The I-V spans are in the table's own voltage convention, and
``build/report/sources.csv`` lists every span.

======================  ===================================================  =================================================
Table                   min column (VDDIO 3.0 V)                             max column (VDDIO 3.6 V)
======================  ===================================================  =================================================
``[Pulldown]``          fs 125 C from 0.014 to 6.68 V, ss 125 C below 0 V    sf -40 C from 0.21 to 6.68 V, ff -40 C below -0.7 V
``[Pullup]``            sf 125 C from 0.94 to 7.2 V, ss below -0.99 V        fs -40 C from 1.27 to 7.2 V, ff below -0.67 V
``[GND Clamp]``         hh 125 C below -1.45 V, fs 125 and 25 C to -0.23 V    ll -40 C below -0.95 V, sf -40 C to -0.78 V
``[POWER Clamp]``       hh 125 C below -1.31 V, sf 125 and 25 C to -0.28 V    ll -40 C below -0.69 V, fs 125 C to -0.03 V
``[Rising Waveform]``   composite: pull-up Ku from ss 125 C over 1.2 to      composite: Ku from ff -40 C to 2 ns, fs -40 C
                        3 ns, ff 125 C near 5 ns, sf 125 C on the tail       at 3 ns
``[Falling Waveform]``  composite: pull-down Kd from ss 125 C to 5 ns,       composite: Kd from ff -40 C over 1.2 to 5 ns
                        fs 125 C on the tail
``[Ramp]``              from the min column's own edges                      from the max column's own edges
C_comp                  ss 3.6 V 125 C (567.3 fF)                            ff 3.0 V -40 C (591.7 fF)
======================  ===================================================  =================================================

Over the working range of the drivers the skewed FET corners set both
extremes, not ss and ff: the weakest pull-down is fs and the strongest sf,
and the pull-up the other way round. ss and ff set only the reverse regions.
Where the clamps carry hundreds of milliamps the resistor corners decide
(hh weakest, ll strongest), as a series resistance in the clamp path would. Between these regions, where the tables carry
leakage of a few nA, the winner changes tens of times between runs (44 spans
of fs in the ground clamp's min column alone). The typ column is tt at 3.3 V
and 25 C with C_comp 579.6 fF.

The V-T columns are composite (``doc/method.rst``, Corners and the envelope).
The table gives the run behind the turning-on coefficient at a few times of
the edge, from ``build/report/sources.csv`` of the default build with the
code of commit 73a9c9b. Mid-edge the slowest switching is ss at 125 C, and
on the slow tail sf (rising) and fs (falling), the runs whose drivers are
weakest there. Before this change each edge's min table was one run's
(sf for the rising edge, fs for the falling one), whose pull-up or pull-down
was stronger than the min I-V column's, so the falling min table into VSSIO
started 10.75 % of the swing from the min I-V columns' level and the rising
min table into VDDIO 6.30 % (finding E6 of ``doc/design_review.rst``). Played
back with the column's own tables these ends now lie 0.007 % and 0.004 %
away, and every end of every min and max column within 0.058 %, so both rows
have left ``signoff/pending``.

In the fixtures each min column crosses 20, 50 and 80 % of its swing no
earlier than any of its 27 runs by more than 0.027 of the report's bound,
7.5 % of the run's delay or 2 ps on both edges (falling into VDDIO, fs at
125 C, 50 %), and each max column no later by
more than 0.000. The composite also lies beyond its farthest run, at most
2.23 bounds later than the latest run for the min column's falling edge into
VDDIO, because it pairs the slowest switching with the weakest tables
(finding P2).

``[Ramp]`` follows the composite edges. The rising min rate runs from
3.27 ns to 31.8 ns (0.649 V over 28.6 ns), against 2.26 ns to 4.20 ns for
typ, because the min column's rising edge into VSSIO keeps the slow tail.

``pad-tables check`` then read the cached runs again and found all 12 min and
max columns of the envelope file (eight I-V columns, the two edges' columns
with their ``[Ramp]``, and C_comp) equal to the runs and the playback that the
report names for them.
The CI request (every corner at 3.3 V and 25 C, ``configs/ci.toml``) gives the
same corners for the drive tables as the default within their working range
(fs and sf for the pull-down, sf and fs for the pull-up) and hh and ll for
the clamps' high-current ends (build of commit ac42125).

Surrogate of the I-V tables
---------------------------

The default request's surrogate was trained at commit 7b79bac and fitted
and judged again at commit 076f83f, whose clamp levels reach higher (finding
L1 of ``doc/design_review.rst``). At 7b79bac ``pad-tables build`` (the
built-in request, seven workers) took the 27 corner decks from the cache of
an earlier default build, whose decks are the same, and trained the
surrogate in 6 min 34 s of wall time (30 minutes of processor time). At
076f83f the same command picked the same 51 points and took them from the
cache. The unseen bench was then run on that build's manifest with the tt
header and netlist of a signoff run (``benches/unseen.py
build/surrogate/unseen.json``). ``build/report/surrogate.md`` and
``build/report/unseen.md`` of that run give these figures.

The sampler took 51 points: the 3 x 3 grid over 1.65 to 5.5 V and -40 to
125 C, then seven rounds of six. No candidate scored below 0.3, so it
stopped at the point count. The worst candidate's score was 22.3 after the
grid, 37.0 after the first round and 1.45 after the last. Each table kind
kept 31 to 44 of 51 SVD components on the grid. The ground clamp's 222
levels (100 uA to 6.2 A) kept 22 and the power clamp's 211 (100 uA to
3.5 A) kept 27.

=================  =====  ======  ===========  ==========================
Table              Rows   Misses  Worst ratio  Worst at
=================  =====  ======  ===========  ==========================
``[Pulldown]``     360    0       0.257        4.5 V, 116.75 C, 6.8 V
``[Pullup]``       346    0       0.695        5.3075 V, 0 C, -0.722 V
``[GND Clamp]``    357    0       0.085        4.0 V, 30 C, -0.700 V
``[POWER Clamp]``  392    0       0.157        5.3075 V, 65 C, -0.920 V
=================  =====  ======  ===========  ==========================

At 7b79bac, with the levels ending at 0.5 A, the clamps' worst ratios were
0.073 and 0.154, and the drivers' the same as above.

The ratios are error over the bench's bound, over every written row of the
8 unseen points (1.8425 V at 20 and 85 C, 5.3075 V at 0 and 65 C, 2.6 V at
-31.75 C, 4.5 V at 116.75 C, 2.95 V at 50 C and 4.0 V at 30 C). Their
histogram, in bins of 0.1 of the bound, is below. The bench draws it as SVG
for each table, and ``doc/figures/unseen_default_*.svg`` are that run's
(with the generator line that the bench writes since).

=================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Table              up to 0.1   0.1 to 0.2  0.2 to 0.3  0.3 to 0.4  0.4 to 0.5  0.5 to 0.6  0.6 to 0.7
=================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
``[Pulldown]``     303         53          4
``[Pullup]``       284         46          7           6                       1           2
``[GND Clamp]``    357
``[POWER Clamp]``  387         5
=================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

.. image:: figures/unseen_default_pullup.svg

Each unseen point's nearest training point lies 0.101 to 0.143 away in
distance normalised to the range, and for several the nearest training
temperature is within 2 C (4.5 V, 116.75 C has one at 5.05 V, 116.85 C).
The tables depend far more on temperature than on supply, so this
closeness helps, as review finding U2 says.

At commit 2494b13 the CI request (3.0 to 3.6 V, 0 to 85 C) trained 11
points, the grid and one round of two. In that CI run its two unseen points
came within 0.262
(``[Pulldown]``), 0.602 (``[Pullup]``), 0.054 (``[GND Clamp]``) and 0.113
(``[POWER Clamp]``) of the bound. The first three worst rows are at 3.15 V
and 21.25 C, whose nearest training point lies 0.354 away; the round's two
points went to 62.96 and 66.11 C, near the other unseen point.

``scripts/predict_cost.sh configs/default.toml BUILD 3.3 25`` measured, side
by side in one run on that build at commit 196fb8d, 1.76 s for
``pad-tables predict`` to fit the 51 points and write the model at 3.3 V and
25 C, against 157.1 s for a direct build of the same point at tt on one
worker (its I-V, waveform and C_comp decks). At that commit the surrogate
predicted the I-V tables only, so the direct build also gave what the
surrogate did not yet.

Surrogate of the V-T tables, [Ramp] and C_comp
----------------------------------------------

The default request was built at commit 05c1c14 in a folder of its own
with five workers (``pad-tables build --workers 5``), from a copy of the
cache of an earlier build of the same request whose edges were aligned on
10 to 60 % of the swing (finding E1 of ``doc/design_review.rst``). That earlier build had
simulated all 51 of its training points, each with its I-V, waveform and
C_comp decks, and its surrogate took 36 min 20 s of wall time on five
workers (2180 s, 160 minutes of processor time with the corners from the
cache). The 05c1c14 build picked 17 points that the cache did not hold and
took 939 s. The binary was built before that commit's note on scores above
1 was added, which changes no figure. Both parts of the unseen bench then
ran on its manifest with ``signoff sim signoff/gpiov2.toml unseen_waveforms
--corner tt`` and ``unseen`` (5 min 22 s and 2 min 40 s).

A clean clone of commit dc6a394, whose code is that of 05c1c14, then ran
the README's ``cargo run --release -- build`` with an empty HOME on seven
cores, every deck simulated anew. It took 66 min 45 s, the surrogate 1878 s
of it, and wrote a training file byte-equal to this run's and an envelope
byte-equal to ``samples/gpiov2_strong_fast.ibs``.

The sampler took 51 points: the 3 x 3 grid and seven rounds of six, and
stopped at the round count. The worst candidate scored 82.5 after the grid,
16.3, 7.29, 6.25, 4.58, 6.74 and 2.05 after the next six rounds and 2.25
after the last, so every unseen point still scores above 1 (2.06 to 4.42).
The voltages kept 26 (rising into VSSIO), 15, 15 and 30 (falling into
VDDIO) SVD components of 51. The tables end at 320 ns, as no training
point doubled its window.

Worst ratio of error to bound over the eight unseen points of the I-V
section above:

=====================================  ============  =====================
Figure                                 Worst ratio   Worst at
=====================================  ============  =====================
``[Pulldown]`` rows                    0.214
``[Pullup]`` rows                      0.419
``[GND Clamp]`` rows                   0.082
``[POWER Clamp]`` rows                 0.158
rising into VSSIO, crossings           3.14          4.5 V, 116.75 C, 50 %
rising into VSSIO, rows                0.450         4.5 V, 116.75 C
rising into VDDIO, crossings           0.011
rising into VDDIO, rows                0.107
falling into VSSIO, crossings          0.011
falling into VSSIO, rows               0.101
falling into VDDIO, crossings          0.826         4.5 V, 116.75 C, 50 %
falling into VDDIO, rows               1.26          2.6 V, -31.75 C
``[Ramp]`` dV/dt_r                     0.831         4.5 V, 116.75 C
``[Ramp]`` dV/dt_f                     0.903         4.5 V, 116.75 C
C_comp                                 0.118
=====================================  ============  =====================

Two figures miss on the default range, in 5 of 2171 compared items. At
4.5 V and 116.75 C the rising edge into VSSIO reaches 50 % at 6263 ps
against 5414 ps in the direct run (bound 271 ps). There the drive's knee
lies near half the swing, so the 50 % crossing sits on the slow tail, where
a level error of a fraction of a percent moves it by nanoseconds. At 2.6 V
and -31.75 C two rows of the falling edge into VDDIO at 2.44 to 2.49 ns miss
by 1.22 and 1.26, and at 4.5 V two rows of that edge by 1.07 and 1.05. The
predicted spread marks both points, at 2.18 and 4.42 times its bound, and
``pad-tables predict`` names a point's score in the model's ``[Notes]``
whenever it exceeds 1. The CI range holds such a knee as well (Surrogate on
the slow tail).

Histograms of the ratios, in bins of 0.1 of the bound, from
``doc/figures/unseen_default_*.svg``:

========================  =========  ==========  ==========  ==========  ==========  ==========  =========================
Figure                    up to 0.1  0.1 to 0.2  0.2 to 0.3  0.3 to 0.4  0.4 to 0.5  0.5 to 0.6  above 0.6
========================  =========  ==========  ==========  ==========  ==========  ==========  =========================
rising VSSIO crossings    19         2           1                                               1 in 0.7 to 0.8, 1 above 2
rising VSSIO rows         506        16          14          7           3
rising VDDIO crossings    24
rising VDDIO rows         484        16
falling VSSIO crossings   24
falling VSSIO rows        506        1
falling VDDIO crossings   14         6           2                                               2 in 0.8 to 0.9
falling VDDIO rows        444        24          8           7           2           4           3 in 0.7 to 0.8, 2 in 0.9
                                                                                                 to 1.0, 2 in 1.0 to 1.1,
                                                                                                 2 in 1.2 to 1.3
========================  =========  ==========  ==========  ==========  ==========  ==========  =========================

.. image:: figures/unseen_default_rising_vssio_crossing.svg

.. image:: figures/unseen_default_falling_vddio_rows.svg

``scripts/predict_cost.sh configs/default.toml BUILD 3.3 25`` measured, side
by side in one run on that build with the binary of commit 05c1c14, 5.19 s
for ``pad-tables predict`` to fit the 51 points and write the whole model at
3.3 V and 25 C, against 299.0 s for a direct build of the same point at tt
on one worker (its I-V, waveform and C_comp decks). The README's default
build of a clean clone ran on the other seven cores at the time.

Surrogate on the slow tail
--------------------------

The rising edge into 50 ohm to VSSIO and the falling edge into 50 ohm to
VDDIO stop their fast part at a knee and then approach their end level on a
tail with a time constant of about 20 ns. The knee's share of the swing
falls with supply like a smoothed step, steepest near 3.3 V at 25 C, and
once it lies below 80 % the 80 % crossing moves onto the tail. The training
runs of two builds of commit 6a795b5 with ``first_round = "3 x 3 grid"``,
over the CI range and over 3.15 to 3.45 V and 10 to 40 C, give for the
rising edge into VSSIO at 25 C:

=======================================  =======  =======  =======  =======  =======
VDDIO                                    3.0 V    3.15 V   3.3 V    3.45 V   3.6 V
=======================================  =======  =======  =======  =======  =======
share of the swing 8 ns after OUT        0.937    0.897    0.836    0.785    0.752
80 % crossing                            3.89 ns  3.80 ns  4.20 ns  9.73 ns  12.89 ns
=======================================  =======  =======  =======  =======  =======

On the tail a knee level off by 1 % of the swing moves the 80 % crossing by
about a nanosecond, twice the bound of a 10 ns crossing. Five training
points cannot place the knee that closely, so the CI request trains its
corners and centre and then three rounds of two points where the sampler
scores worst, from 128 candidates. The CI build of commit 579b70d chose
(3.127 V, -4.0 C), (3.408 V, -1.8 C), (3.014 V, 10.8 C), (3.005 V, 18.7 C),
(3.164 V, 50.8 C) and (3.291 V, 49.8 C), and the worst candidate scored
4.87 after the last round. ``signoff sim signoff/gpiov2.toml unseen --corner
tt`` and ``unseen_waveforms`` on that build give the worst ratio over its two
unseen points, (3.15 V, 10 C) and (3.45 V, 40 C):

=====================================  ============  ==========================
Figure                                 Worst ratio   Worst at
=====================================  ============  ==========================
``[Pulldown]`` rows                    0.079         3.45 V, 40 C
``[Pullup]`` rows                      0.324         3.45 V, 40 C
``[GND Clamp]`` rows                   0.046         3.45 V, 40 C
``[POWER Clamp]`` rows                 0.240         3.45 V, 40 C
rising into VSSIO, crossings           0.335         3.45 V, 40 C, 80 %
rising into VSSIO, rows                0.175         3.15 V, 10 C
rising into VDDIO, crossings           0.003         3.45 V, 40 C
rising into VDDIO, rows                0.035         3.45 V, 40 C
falling into VSSIO, crossings          0.003         3.45 V, 40 C
falling into VSSIO, rows               0.072         3.15 V, 10 C
falling into VDDIO, crossings          0.049         3.45 V, 40 C, 80 %
falling into VDDIO, rows               0.191         3.45 V, 40 C
``[Ramp]`` dV/dt_r                     0.427         3.45 V, 40 C
``[Ramp]`` dV/dt_f                     0.165         3.45 V, 40 C
C_comp                                 0.005         3.15 V, 10 C
=====================================  ============  ==========================

The two points do not cover the range. A request with the settings of
579b70d's ``configs/ci.toml``, built in a folder of its own by the binary of
6a795b5 (579b70d changes only that file and a test), chose the same six
points. ``pad-tables predict
--vddio V --temperature T`` on that copy wrote models at twelve probe points,
the points of both grids above that the CI request does not train, and
``unseen_waveforms`` judged them with ``build/surrogate/unseen.json``
replaced by a manifest of those points. (3.3 V, 55 C) lies 0.088 of the
range from the training point (3.291 V, 49.8 C), so the bench did not
compare it. Of the other eleven, four miss, all on the tail of the falling
edge into VDDIO or in ``[Ramp]``:

===============  =========================================  ======
Point            Figure                                     Ratio
===============  =========================================  ======
3.6 V, 25 C      falling into VDDIO, 80 % crossing          3.86
3.6 V, 25 C      ``[Ramp]`` dV/dt_f                         4.04
3.45 V, 25 C     falling into VDDIO, 80 % crossing          1.15
3.45 V, 25 C     ``[Ramp]`` dV/dt_f                         1.84
3.45 V, 10 C     ``[Ramp]`` dV/dt_r                         1.05
3.3 V, 40 C      ``[Ramp]`` dV/dt_f                         1.04
===============  =========================================  ======

Every other figure of the eleven points holds. The misses stand in
``signoff/pending`` as ``surrogate:slow-tail``.

Playback
--------

The ``playback`` bench plays each corner's typ column and the envelope's min
and max columns into 25 ohm, a 50 ohm line of 0.5 ns and 10 pF, against the
transistor pad (``doc/method.rst``, Playback). The pad deck drives DM 110, so
the falling crossings are held to 7.5 % of the pad's delay or 2 ps and the
rising ones to the specification's 5 % or 2 ps. The figures below are the
worst over the 20, 50 and 80 % crossings, as ratios to those bounds. They
come from the CI build of commit 897cbf1 (``pad-tables build configs/ci.toml``)
judged by the bench of commit 89640a9: ``signoff sim signoff/gpiov2.toml
playback --corner tt,ss,ff,sf,fs,ll,hh`` with ``ibis`` set to that build's
envelope file, and ``benches/own_corners.py`` on the same file for hl and lh.

======  ==============  ==============  ==============  ==============  ==============  ==============
Corner  typ             typ             min             min             max             max
        rising 5 %      falling 7.5 %   rising 5 %      falling 7.5 %   rising 5 %      falling 7.5 %
======  ==============  ==============  ==============  ==============  ==============  ==============
tt      0.131           0.743           0               0               0               0
ss      0.137           0.826           0               0.723           0               0
ff      0.245           0.669           0               0               0               0
sf      0.404           0.715           0.127           0               0               0
fs      0.104           0.778           0               0.060           0               0
ll      0.136           0.729           0               0               0               0
hh      0.141           0.742           0               0               0               0
hl      0.141           0.742           0               0               0               0
lh      0.136           0.729           0               0               0               0
======  ==============  ==============  ==============  ==============  ==============  ==============

Every rising crossing meets 5 %. The worst is sf's typ driver at 80 %,
118.9 ps early on the pad's 5890.3 ps (2.02 % of the delay). Elsewhere the
typ rising figure is set by the 50 % crossing (80 % at ff), 0.52 to 1.23 % of
the delay early. The min column crosses the rising 80 % level 37.3 ps
(0.63 %) before the sf pad, and comes closest elsewhere at ss, 8.4 ps after
the pad at 20 %. No max column crosses after any pad on either edge; the
closest are ff's rising 20 % and falling 80 % crossings, 35.4 and 37.5 ps
before the ff pad.

Every typ falling figure is set by the falling 20 % crossing, where the driver
is 5.0 to 6.2 % of the pad's delay early (at tt the pad crosses at 6.011 ns
and the driver at 5.676 ns). That is the gate lag of the strong pull-down
that the 7.5 % class was measured for; at 5 % these figures would read 1.00
(ff) to 1.24 (ss). The min column's closest approach is ss on the falling
20 % crossing (0.723, 349.9 ps or 5.43 % early), the same gate lag in the ss
pad. The falling figures equal those of the clean-clone CI run of commit
7efef0e, and the rising ones are 1.5 times that run's (then read against
7.5 %) within the rounding of its three digits. The hl and lh rows equal hh
and ll to four digits, because the pad's netlist has no capacitor device that
the cap corners move. In each bench run one transistor transient and three
driver transients ran, 33 to 44 s a corner two corners at a time (49 and
52 s for hl and lh), while both builds of 897cbf1 kept every core busy, so
these times are no cost figures.

The planted faults on these rows were caught in the 7efef0e run, under the
one 7.5 % bound of the bench then. With rising and falling swapped in the
writer (``swapped_edges_playback``) no driver crossed in its own direction,
and every figure read 1000, as it would under either class. With the min and
max columns exchanged (``min_max_exchanged_bracketing``) the min column
crossed the falling 20 % level 1.512 bounds before the tt pad, a falling
crossing of DM 110, which keeps 7.5 %.

For the default request each corner's bench also ran the transistor pad at
the min and max columns' own supplies and temperatures (3.0 V and 3.6 V, at
125, 25 and -40 C), seven transients a corner. It ran on the default build
made with the code of commit 73a9c9b, whose envelope file equals
``samples/gpiov2_strong_fast.ibs`` and the one the README's build of 18471fa
wrote. That bench held every crossing to 7.5 %, and it has not been run again
with the classes. Its falling figures keep their class. Its rising figures at
5 % are 1.5 times those below, since every delay is far above the 40 ps where
2 ps would take over: typ rising about 0.12 (fs) to 0.41 (sf), min rising
about 0.31 at sf, all within 1.

======  ==============  ==============  ===============  ===============  ===============  ===============
Corner  typ rising      typ falling     min rising       min falling      max rising       max falling
======  ==============  ==============  ===============  ===============  ===============  ===============
tt      0.097           0.733           0                0                0                0
ss      0.098           0.819           0                0.451            0                0
ff      0.177           0.668           0                0                0                0
sf      0.271           0.714           0.209            0                0                0
fs      0.080           0.782           0                0.772            0                0
ll      0.100           0.725           0                0                0                0
hh      0.109           0.736           0                0                0                0
hl      0.109           0.736           0                0                0                0
lh      0.100           0.725           0                0                0                0
======  ==============  ==============  ===============  ===============  ===============  ===============

Each corner took 122 to 169 s on two cores (``taskset -c 0,1``), one corner
at a time. The closest bracketing is fs, where the min column at 3.0 V crosses
the falling 20 % level 0.772 bounds before the fs pad at 3.0 V and 125 C.
No max column crossed after any pad.

Time-step study
---------------

``pad-tables step-study configs/ci.toml --build build/study3 --workers 6``
ran the waveform deck of ``gpiov2_strong_fast`` at VDDIO 3.3 V and 25 C with
each setting below and ngspice's default ``trtol`` of 7, at tt and at the
slowest and fastest FET corners (ss and ff), into both 50 ohm fixtures with
the production half window of 160 ns. It measured the 20, 50 and 80 %
crossings of both edges from the OUT edge's 50 % point. A setting holds when
halving TMAX moves no crossing by 0.2 % or more at any of the three corners,
and every finer setting of the same reltol holds too. The analysis times are
ngspice's own for the whole run without the netlist load. They were measured
while other ngspice runs shared the machine, so they compare the settings
only roughly.

The 50 % crossings, in ps:

========  ========  ==========  ============  ============  ============  ============  ==============
Corner    reltol    TMAX (ps)   rise VSSIO    fall VSSIO    rise VDDIO    fall VDDIO    analysis (s)
========  ========  ==========  ============  ============  ============  ============  ==============
tt        1e-4      400.0       2732.6        923.2         1009.6        5526.2        113.8
tt        1e-4      200.0       2732.6        923.4         1009.6        5525.9        163.9
tt        1e-4      100.0       2731.1        923.4         1009.6        5525.7        315.2
tt        1e-4      50.0        2729.9        923.5         1009.5        5526.4        567.6
tt        1e-5      800.0       2730.0        923.1         1009.7        5526.9        122.5
tt        1e-5      400.0       2730.0        923.1         1009.7        5527.0        161.0
tt        1e-5      200.0       2730.0        923.1         1009.7        5526.9        239.5
tt        1e-5      100.0       2730.0        923.1         1009.7        5527.0        346.5
ss        1e-4      400.0       2921.2        980.3         1072.5        6124.0        108.9
ss        1e-4      200.0       2921.2        980.5         1072.5        6124.4        225.3
ss        1e-4      100.0       2918.8        979.9         1072.5        6123.5        279.5
ss        1e-4      50.0        2918.2        980.4         1072.3        6124.5        557.3
ss        1e-5      800.0       2918.6        980.3         1072.6        6126.0        128.8
ss        1e-5      400.0       2918.6        980.2         1072.6        6126.0        146.2
ss        1e-5      200.0       2918.6        980.3         1072.6        6126.0        222.4
ss        1e-5      100.0       2918.6        980.3         1072.6        6125.9        352.2
ff        1e-4      400.0       2587.2        871.0         952.4         5029.0        81.5
ff        1e-4      200.0       2587.2        870.9         952.4         5029.8        145.3
ff        1e-4      100.0       2586.3        871.2         952.4         5029.2        292.8
ff        1e-4      50.0        2584.5        871.3         952.2         5030.1        542.8
ff        1e-5      800.0       2584.6        870.9         952.4         5030.0        106.3
ff        1e-5      400.0       2584.6        870.9         952.4         5030.0        154.7
ff        1e-5      200.0       2584.6        870.9         952.4         5029.9        203.0
ff        1e-5      100.0       2584.6        870.9         952.4         5030.0        295.6
========  ========  ==========  ============  ============  ============  ============  ==============

Largest move of any crossing when TMAX is halved, over tt, ss and ff:

========  ==========  ==================  ============================  ======
reltol    TMAX (ps)   largest move (%)    analysis, three corners (s)   holds
========  ==========  ==================  ============================  ======
1e-4      400.0       0.093               304.2                         no
1e-4      200.0       0.264               534.5                         no
1e-4      100.0       0.121               887.5                         yes
1e-5      800.0       0.017               357.6                         yes
1e-5      400.0       0.009               462.0                         yes
1e-5      200.0       0.004               665.0                         yes
========  ==========  ==================  ============================  ======

The cheapest setting that holds is reltol 1e-5 with TMAX 800 ps, and both
requests use it. Run again at ``trtol = 1`` at the three corners, it moved no
crossing by more than 0.133 %, so the default ``trtol`` holds too. At reltol
1e-4 the 400 ps step agrees with 200 ps by 0.09 % while 200 ps still moves
0.26 % against 100 ps, which is why a setting must hold together with every
finer one. The reference bench runs at reltol 1e-5 with TMAX 400 ps, a finer
setting that also holds.

An earlier run of the same command at commit ea7c65c, with a 25 ns half
window and reltol 1e-3 and 1e-4, found no setting at reltol 1e-3 that holds:
TMAX 25 ps still moved a crossing by 0.33 %, and the 50 % crossings moved by
14 to 21 ps between TMAX 100 ps and 12.5 ps, as the first probe's 13 to 20 ps
did. That run chose reltol 1e-4 with TMAX 100 ps under the rule without the
finer settings, and costs 2.5 times the present choice over the production
window.

One deck a corner
-----------------

The I-V ramps, the transients and the C_comp step of a corner now run in one
deck (``doc/method.rst``, One deck for every analysis). ``pad-tables build
configs/ci.toml`` ran from an empty cache with the code before the change
(commit 897cbf1, three decks a corner) and after it (commit d2a834b), each on
cores 0 and 1, and ``benches/compare.py`` compared the written files. The
figures are the largest difference over the ten ``.ibs`` files (the envelope
and nine corners), as a fraction of each table's bound: 5 % of the value or
1 % of the full scale for I-V rows, 5 % of the delay or 2 ps for the 20, 50
and 80 % crossings, 1 % of the swing for V-T rows at equal times (no time
shift, stricter than the benches) and 5 % for ``[Ramp]`` and C_comp.

===============  ==========  ===============================================
Table kind       Largest     Where
===============  ==========  ===============================================
[Pulldown]       3.2e-5      ff typ, 0.94 V
[Pullup]         2.3e-4      sf typ, -0.82 V
[GND Clamp]      1.3e-6      envelope typ, 1.02 V (14.3 nA against 18.8 nA)
[POWER Clamp]    0.176       envelope min, -0.715 V
V-T crossings    0.018       envelope max, falling into VDDIO, 80 %
V-T rows         0.240       lh typ, falling into VDDIO, 4.42 ns
[Ramp]           2.2e-4      lh typ, falling
C_comp           0           equal in every file
===============  ==========  ===============================================

Two of these are not changes of the pad's currents. Both builds hold the same
curves, but ngspice's solved points of the ramps moved by up to 0.9 mV, so
the rows picked from them moved too. At -0.715 V the after build has a row in
the steep knee of the power clamp's min column (695.6 uA), where the before
build has none and its line between -741.7 and -690.4 mV reads 842.4 uA. At
the rows the two builds share, the currents agree to the sixth digit. The V-T
row figure is a time shift on a steep part of the edge: the worst crossing of
that file moved by 0.7 ps of 8.1 ns (0.0016 of its bound), and the largest
crossing move of any file was 7 ps of 7.7 ns. 2923 of the 4438 table rows are byte-equal, and the
report's CSV tables hold the same rows as the ``.ibs`` files. The tables of
the transient deck differ where the solver's time steps differ, and a
reviewer's runs of the old and new deck at tt, 3.3 V and 25 C gave crossings
within 0.0001 ps and voltages within 0.6 uV of each other. The I-V tables of
``pad-tables build configs/ci.toml --corners tt --tables iv`` equal those of
the one deck at tt byte for byte.

The CI build took 2843 s before and 2513 s after (the after build still on
the 3 x 3 training grid, so nine training points in both). Each ran beside
the other's work and a default build on the other six cores, so these times
compare the two only roughly. The CI time below is the measure.

The default request's build (``pad-tables build``, six workers on cores 2
to 7, from an empty cache) took 6267 s at commit 897cbf1, of which the
surrogate took 3027 s after the corners, and 5298 s at commit d4baef1, of
which 1489 s after the corners, since its first round of nine decks now runs
beside the corners' decks. Both ran while other builds and benches used
cores 0 and 1. Both trained the same 51 points in eight rounds.
``samples/gpiov2_strong_fast.ibs`` is the envelope of the run at d4baef1, and
the run at 897cbf1 wrote the envelope committed before it byte for byte.

``benches/compare.py`` on the two default builds gives larger moves than on
the CI request, though all well inside the bounds: the worst crossing is
0.123 of its bound (the ff max column's rising edge into VSSIO at 80 %, 44 ps
of 7.2 ns), the worst I-V row 0.195 (the sf power clamp's min column at
-0.93 V, 1.428 against 1.414 mA), ``[Ramp]`` 0.009 and C_comp 3.4e-5. V-T
rows at equal times reach 0.714 (the fs typ falling edge into VDDIO at
7.5 ns, 1.428 against 1.447 V), where the crossing of that edge moved by
17 ps of 8.3 ns (0.042). The largest moves sit on the slow tails of the
edges, where the 80 % crossings lie, and on the composite min and max
columns. We did not trace their cause further than the deck change itself,
as every point's window and doubling count are the same in both builds.

Kept reference runs
-------------------

The benches keep their transistor runs in ``build/bench-runs/``
(``doc/method.rst``, Kept reference runs). One row of each bench ran three
times with ``signoff run signoff/gpiov2.toml --only spec --items ROW`` on
cores 0 and 1, on the CI build of commit 897cbf1 with the bench code of
commit a2724cc: a first run with no kept runs, a second in the same project,
and a third in a copy of the project at another path, as signoff makes for a
planted fault. Every figure of the second and third runs equalled the
first's. Other builds ran on the other cores at the time, so the first runs
are slower than on a quiet machine.

=========================================================  ===========  ===========  ==============
Row (bench)                                                first run    second run   copy elsewhere
=========================================================  ===========  ===========  ==============
``playback_rising_ratio`` (playback)                       46.1 s       4.5 s        4.6 s
``unseen_rising_vssio_crossing_ratio`` (unseen_waveforms)  241.7 s      4.3 s        4.0 s
``unseen_pullup_ratio`` (unseen)                           159.2 s      3.8 s        not run
=========================================================  ===========  ===========  ==============

In the playback bench the three driver transients still run, as the model
side of the row, while the seven pad runs come from the kept files.

Simulation cost
---------------

``scripts/sweep_cost.sh build`` runs the tt deck of the build with the kit
settings on one core and prints ngspice's own counters.

============================================  ===========  ==================  ===============
Run                                           Points       Newton iterations   Analysis time
============================================  ===========  ==================  ===============
``.dc``, driving low, 0 to 3.3 V              11           660 (60 a point)    12.6 s
quasi-static ramp, driving low, -3.3 to 6.6   397          1190 (3 a point)    20.2 s
============================================  ===========  ==================  ===============

The same run gave a netlist loading time of 12.3 s, subcircuit and parameter
expansion 3.4 s and netlist parsing 1.4 s. A whole I-V deck (load and three
ramps) took 61 s of wall time in ``time target/release/pad-tables build
configs/ci.toml`` with an empty cache. The ``tables`` bench ran its operating
points in three ngspice processes in 112 s of wall time and 316 s of
processor time (``time signoff sim signoff/gpiov2.toml tables --corner tt``).

CI time
-------

CI runs every analysis of a corner in one deck, runs the training's first
round beside the corners, trains the CI request's tt surrogate on its
corners and centre and three sampler rounds of two points, keeps the
benches' transistor runs for the planted faults, and builds only the I-V
tables of tt for the netlist fault. A clean clone of commit 6a88d24 ran
``bash .ci/run`` on cores 0 and 1 (``taskset -c 0,1``) with an empty HOME
and nothing else on the machine, in 25 min 37 s, and ended SIGNOFF PASS
with 44 of 44 spec rows and 12 of 12 planted faults. The earlier column is
the same kind of run at commit 8e5e150, which trained the corners and centre
alone and judged one unseen point. The caps are those of the plan for what
CI holds today. The steps took these times, read from the step marks of the
logs:

===============================================================  ========  ========  ==========
Step                                                             8e5e150   6a88d24   cap
===============================================================  ========  ========  ==========
release build, peer parser's virtualenv, ``scripts/test``        378 s     176 s     6 min
``pad-tables build configs/ci.toml`` (nine corners and the
surrogate), ``check``, ``predict`` and ``parse``                 1049 s    588 s     17.5 min
peer parser, pending list and ``benches/own_corners.py``         114 s     67 s      2 min
signoff: spec rows                                               639 s     326 s     10 min
signoff: twelve planted faults                                   509 s     371 s     6 min
whole run                                                        44 min    25 min    41 min
                                                                 56 s      37 s
===============================================================  ========  ========  ==========

The surrogate took 183 s of the build step, as ``pad-tables build``
printed it, for its three rounds and the first round's decks that ran past
the corners. Every step ran faster than at 8e5e150, most about twice as
fast, which this change does not explain: it adds six training decks and a
second unseen point, and the two runs may not have had the same machine.
The faults step is 11 s over its cap, and ``budget:ci-time`` in
``signoff/pending`` holds the figure.

Each planted fault's time runs from its patch to its last log, read from the
modification times of the logs in ``build/signoff/gpiov2/faults/`` of the
run at 8e5e150; signoff runs two at a time. The build is the crate's rebuild and, where
the entry asks for it, ``pad-tables build`` from the copied cache; the check
is the spec row or command that the fault names. Every check now takes at
most 3 s, since the reference runs come from the kept files, but for three:
the netlist fault's own test, and the two subset rows whose faults move the
written rows and with them the bench's operating points (23 and 33 s). What
is left is mostly each copy's build, the crate's rebuild (48 s measured
below) and ``pad-tables build`` from the copied cache, 43 to 77 s together.

The margins are the figure of the row that each fault fails, as signoff
reported it, in the runs at 8e5e150 and 6a88d24 above, and the build and
check times are those of the run at 8e5e150. A fault named by a command passes when
the command fails and prints its text, which both runs did.

========================================  ======================================  =======  =======  =============
Fault                                     Row or command                          8e5e150  6a88d24  build + check
========================================  ======================================  =======  =======  =============
``pulldown_length_doubled``               ``pulldown_ratio_subset``               8.73     8.73     156 + 23 s
``pulldown_length_doubled_netlist_diff``  test prints "assertion"                 caught   caught   0 + 63 s
``pullup_ground_reference``               ``pullup_ratio_subset``                 51.93    51.93    52 + 33 s
``pullup_ground_reference_unseen``        ``unseen_pullup_ratio``                 116.8    120      65 + 3 s
``amps_as_milliamps``                     ``pulldown_ratio_subset``               19980    19980    54 + 2 s
``amps_as_milliamps_round_trip``          check prints "changes it"               caught   caught   58 + 0 s
``swapped_edges``                         ``rising_vssio_ratio``                  103.4    103.4    57 + 2 s
``swapped_edges_unseen``                  ``unseen_rising_vssio_crossing_ratio``  14.31    18.44    72 + 3 s
``swapped_edges_round_trip``              check prints "changes it"               caught   caught   69 + 0 s
``swapped_edges_playback``                ``playback_rising_ratio``               1000     1000     71 + 3 s
``min_max_exchanged_bracketing``          ``bracket_min_falling_ratio``           1.513    1.513    77 + 2 s
``min_max_exchanged``                     check prints "envelope:"                caught   caught   43 + 0 s
========================================  ======================================  =======  =======  =============

The netlist fault's build now runs the ramps of tt alone (``pad-tables build
configs/ci.toml --corners tt --tables iv``): 156 s with the crate's rebuild,
against 297 s at commit 2494b13 for tt's three decks, and its margin is
unchanged. The crate's rebuild after the swapped-edges patch took 48.4 s on
two cores with the release profile. With ``incremental = true`` in the
release profile it took 54.9 s, and the crate from scratch 57.5 s, so no
faster profile was found and the fault builds keep the release profile
(review finding V3).

Playback adds its bench at seven corners, its own-corner runs at hl and lh
and two planted faults. At commit 7efef0e a clean clone ran ``bash .ci/run``
on cores 0 and 1 with an empty HOME and nothing else on the machine, in
53 min 46 s. That run ended SIGNOFF FAIL, because the composite columns of
that commit stopped the build of the two ``pullup_ground_reference`` faults
(a column whose playback never crossed was an error, and is now a listed miss
of the model). Those two faults took 79 and 57 s there, against about 120 s
each when their builds run through (05c1c14), so a passing run of that code
would take about 55 to 56 minutes. Every spec row passed, 44 of 44. The
steps took:

===============================================================  ========
Step                                                             7efef0e
===============================================================  ========
release build, peer parser's virtualenv, ``scripts/test``        364 s
``pad-tables build configs/ci.toml``, ``check``, ``predict``
and ``parse``                                                    1509 s
``benches/own_corners.py`` at hl and lh                          114 s
signoff: spec rows                                               522 s
signoff: twelve planted faults                                   711 s
whole run                                                        53 min
                                                                 46 s
===============================================================  ========

At commit 18471fa, where that column is a listed miss, a clean clone ran
``bash .ci/run`` the same way while the README's default build of another
clean clone ran on the other six cores. It ended SIGNOFF PASS with 44 of 44
spec rows and 12 of 12 planted faults, in 68 min 27 s: 374 s of tests,
1825 s of build, 171 s of own corners, 706 s of spec rows and 1024 s of
faults. Each step took 20 to 50 % longer than in the quiet run above, so
that figure is not the CI time.

Against the run at 05c1c14 the playback bench's share is about 35 s of the
spec step (seven corners of one transistor transient each, 24 to 57 s a
corner, beside the other benches two at a time), 57 s of the own-corners step
and 166 s of faults (``swapped_edges_playback`` 86 s and
``min_max_exchanged_bracketing`` 80 s, two at a time). The tests step took 51 s
more, for the ngspice runs of the new tests. The build step was 138 s shorter
than at 05c1c14, within this machine's spread from run to run: its composite
playback decks take about a second each.

The waveform surrogate made CI longer than our own mark. At commit 05c1c14 a
clean clone ran ``bash .ci/run`` on cores 0 and 1 with an empty HOME and
nothing else on the machine. It took 53 min 17 s and ended SIGNOFF PASS,
with 32 of 32 spec rows and 10 of 10 planted faults. That is within the 60
minutes that CI may take, but over the 45 that we keep as our own mark, and
``signoff/pending`` holds the figure. The steps took these times, read from
the step marks of its log:

===============================================================  ========
Step                                                             05c1c14
===============================================================  ========
Debian packages                                                  5 s
release build, peer parser's virtualenv, ``scripts/test``        313 s
``pad-tables build configs/ci.toml`` (nine corners and the
surrogate), ``check``, ``predict`` and ``parse``                 1647 s
peer parser and pending list                                     1 s
``benches/own_corners.py`` at hl and lh                          57 s
signoff: spec rows                                               487 s
signoff: ten planted faults                                      686 s
whole run                                                        53 min
                                                                 17 s
===============================================================  ========

The surrogate took 874 s of the build step, as ``pad-tables build``
printed it. Each of its nine training points runs an I-V, a waveform and a
C_comp deck, and the centre's waveform and C_comp decks are those of the tt
corner. On two cores a waveform deck of one point took about 120 s and a
C_comp deck 25 s, read from the run folders of a build at the same code. In
the spec step the ``unseen`` bench took 149 s and ``unseen_waveforms`` 85 s
at the one unseen point, read from the modification times of their files,
beside the other benches two at a time. Of the faults,
``pullup_ground_reference_unseen`` took 117 s and ``swapped_edges_unseen``
180 s.

The CI request first trained the grid and one round of two points, and
judged two unseen points. On two cores with the corner decks in the cache
its surrogate then took 933 s, and a clean-clone run of that request at
commit 0a0539c (the grid alone, two unseen points) took 50 min 28 s with
the default build running on the other six cores. The request then trained
the grid alone and judged one point, which was as far as its sample could
narrow while the Gaussian process's mean was quadratic and needed the 3 x 3
grid. It now trains the range's corners and centre (``first_round =
"corners and centre"``), on which the mean takes the terms 1, v and t by the
rule of ``doc/method.rst``; the times above are those of the nine points.
The same steps also vary from run to run on this machine. The tests step
took 255 s in the loaded run and 313 s in the quiet one.

The five points were first trained at commit 25e23e6, in a copy of a CI
build of commit 897cbf1 (``taskset -c 0,1 pad-tables build configs/ci.toml``,
the default build on the other six cores). Their waveform and C_comp decks
came from that build's cache, as they are the same decks, and their two I-V
decks ran anew; the surrogate took 337 s. ``signoff sim signoff/gpiov2.toml
unseen --corner tt`` and ``unseen_waveforms`` then judged the model at
3.15 V and 10 C, and the same two benches judged the nine-point model of
897cbf1 from its own build. Each figure is the worst ratio to its bound;
the unseen point lies 0.354 from the nearest training point in both.

=====================================  ===============  ===============
Figure                                 nine points      five points
=====================================  ===============  ===============
``[Pulldown]`` rows                    0.134            0.430
``[Pullup]`` rows                      0.356            0.846
``[GND Clamp]`` rows                   0.038            0.060
``[POWER Clamp]`` rows                 0.089            0.064
rising into VSSIO, crossings           0.262            0.213
rising into VSSIO, rows                0.112            0.601
rising into VDDIO, crossings           0.009            0.038
rising into VDDIO, rows                0.017            0.032
falling into VSSIO, crossings          0.008            0.062
falling into VSSIO, rows               0.080            0.106
falling into VDDIO, crossings          0.156            0.088
falling into VDDIO, rows               0.058            0.457
``[Ramp]`` dV/dt_r                     0.703            0.493
``[Ramp]`` dV/dt_f                     0.242            0.098
C_comp                                 0.011            0.001
=====================================  ===============  ===============

Every figure holds, and the pull-up rows come closest, at 0.846 (at
-0.789 V). The surrogate's own score at the point rose from 4.74 to 1540,
set by the ``[GND Clamp]`` grid. Its two components leave large residuals
about the plane in v and t, and their leave-one-out calibrations (1525 and
3480, against at most 4.4 on nine points) widen that variance again, far
beyond the error that the bench measures. The model's ``[Notes]`` therefore
name a spread of 1540 times its bound.

The default request keeps the 3 x 3 grid, on which the rule gives all six
terms in the quadratic's own order. In a copy of a default build of
897cbf1, ``taskset -c 0,1 pad-tables build --workers 6`` at 25e23e6 took
every deck from the cache (six workers, as that build had, group the I-V
points into the same decks), picked the same 51 points and wrote a
``training.csv`` and eight unseen models byte-equal to that build's.


Two clean clones ran ``bash .ci/run`` side by side with an empty HOME, each
under ``taskset`` on two cores of its own (cores 0 and 1 for commit 2494b13,
cores 2 and 3 for commit d01a063), and nothing else ran on the machine. Both
ended with SIGNOFF PASS and 9 of 9 planted faults caught. Commit 2494b13 has
the faults on the subset rows and 21 spec rows, d01a063 the faults on the
full rows and 19 spec rows. The steps took these times, read from the step
marks of their logs.

===============================================================  ========  ========
Step                                                             d01a063   2494b13
===============================================================  ========  ========
Debian packages                                                  4 s       5 s
release build, peer parser's virtualenv, ``scripts/test``        268 s     256 s
``pad-tables build configs/ci.toml`` (nine corners and the
surrogate) and ``check``                                         815 s     819 s
peer parser and pending list                                     1 s       1 s
``benches/own_corners.py`` at hl and lh                          44 s      49 s
signoff: ``tables`` at seven corners, ``tables_subset``,
``waveforms`` and ``unseen`` at tt                               405 s     444 s
signoff: nine planted faults                                     887 s     550 s
whole run                                                        40 min    35 min
                                                                 24 s      24 s
===============================================================  ========  ========

signoff runs two faults at a time. Each fault's time below runs from its
patch to its last log, read from the modification times of the logs in
``build/signoff/gpiov2/faults/``. The build is the crate's rebuild and, where
the entry asks for it, ``pad-tables build``; the check is the spec row or
command that the fault names.

========================================  =================  =================
Fault                                     d01a063            2494b13
                                          build + check      build + check
========================================  =================  =================
``pulldown_length_doubled``               379 + 125 s        297 + 36 s
``pulldown_length_doubled_netlist_diff``  0 + 67 s           0 + 53 s
``pullup_ground_reference``               49 + 244 s         54 + 42 s
``pullup_ground_reference_unseen``        50 + 182 s         36 + 149 s
``amps_as_milliamps``                     51 + 195 s         38 + 33 s
``amps_as_milliamps_round_trip``          65 + 0 s           54 + 0 s
``swapped_edges``                         42 + 76 s          47 + 85 s
``swapped_edges_round_trip``              35 + 0 s           45 + 0 s
``min_max_exchanged``                     34 + 2 s           62 + 2 s
========================================  =================  =================

The three faults that named the full I-V rows at tt (339 operating points
on the tt model that these runs build) now name ``pulldown_ratio_subset``
and ``pullup_ratio_subset``, which compare at most 40. In the run at 2494b13 they failed those rows at 51.93
(``pullup_ground_reference``), 19980 (``amps_as_milliamps``) and 8.73
(``pulldown_length_doubled``) against a bound of 1. The full rows stay spec
rows at tt. The spec step took 39 s longer, for the subset run at tt and the
ten more operating points of each corner's subset. The longest fault is now
the netlist fault's own build, which characterises tt again with the faulted
netlist. Its waveform deck doubles its window there, because the faulted
pull-down is slower, so the entry is listed first and runs beside the others.

At that commit the CI request ran every corner at one point, 27 decks of one
point each, and trained the surrogate on 11 points. At tt the I-V bench
compared every row, and at the other six signoff corners a fixed subset of at
most 40 operating points (``doc/method.rst``, I-V sweeps).

The surrogate's share was measured on its own at commit 7b79bac, on two
cores with the corner decks in the cache. ``time pad-tables build
configs/ci.toml --workers 2`` took 2 min 29 s of wall time and 4.7 minutes
of processor time, nearly all of it the 11 training points, and ``time
signoff sim signoff/gpiov2.toml unseen --corner tt`` took 41 s and 1.3
minutes. Training and bench together cost 6.0 core-minutes, within the 15
that the CI request may spend on them.

The earlier run at commit c71d77f, before the surrogate, took 28 min 23 s,
with 534 s for the build step and 658 s for eight faults. The build step now
takes 268 s more, of which the surrogate's training accounts for about 150 s.
Both runs had the README's default build on the other six cores at the same
time, which we have not separated from the rest.

The run at 2494b13 leaves 24 minutes of the 60, and 9 minutes below the
45 that we keep as our own limit, for the Monte Carlo, which needs about 25
core-minutes (13 minutes on two cores), and the waveform surrogate and
playback still to come.
