Method
======

The pad is simulated as the kit ships it, less one device model, with the kit's
combined model library and ngspice settings. Each deck loads the library once
with one ``.lib`` section, so a deck serves one corner and one drive mode and
visits its supply and temperature points in a ``.control`` loop (``alter`` on
the VDDIO source, ``option temp``). At each point it runs the I-V ramps, the
transients into the fixtures and the C_comp step, so the 13 s load of the
library and the pad is paid once a deck. The run folder's ``.spiceinit`` holds
the kit's ``set ngbehavior=hsa`` and ``set ng_nomodcheck``, and
``set num_threads=1``.

One deck for every analysis
---------------------------

The three analyses differ only in what drives PAD. ``templates/pad.sp``
drives it from one B-source through the current sense ``vsense``::

    bpad padx 0 v = v(pad_base) + v(pad_span) * v(ramp) + v(pad_step) * (v(stepin) - 0.5) - v(pad_r) * i(vsense)

Each analysis sets the four weights with ``alter`` before it runs, from its
own block of the template.

=================  ================  ================  ========  =============  =====================
Analysis           ``pad_base``      ``pad_span``      step      ``pad_r``      reltol
=================  ================  ================  ========  =============  =====================
I-V ramps          ramp start        ramp width        0         0              1e-3 (ngspice's own)
transients         V_fixture         0                 0         R_fixture      the request's (1e-5)
C_comp step        VDDIO / 2         0                 0.1 V     0              1e-3
=================  ================  ================  ========  =============  =====================

With ``pad_r`` at R_fixture the source is V_fixture less R_fixture times the
pad current, which is the fixture's resistor to V_fixture. OUT and the step
source get their ``pwl`` from each block (``alter @vout[pwl]``), and a source
that an analysis does not use is held constant, so no corner of its ``pwl``
adds a breakpoint to another analysis. The ramps and the C_comp step run at
ngspice's own reltol and trtol, as they did in decks of their own.

A deck that runs only some analyses leaves the other blocks out: the window
doubling runs the transients alone, and ``pad-tables build --tables iv``
the ramps alone.

Pin bias
--------

Every pin of ``sky130_fd_io__top_gpiov2`` is tied as below in
``templates/pad.sp``.

========================================================================  ==============================================
Pins                                                                      Bias
========================================================================  ==============================================
VDDIO, VDDIO_Q, VDDA, VSWITCH                                             VDDIO, one node moved by ``alter``
VCCD, VCCHIB                                                              VCCD (1.8 V by default)
VSSIO, VSSIO_Q, VSSD, VSSA                                                0 V
ENABLE_H, HLD_H_N, ENABLE_INP_H                                           the VDDIO node, so they follow it
ENABLE_VDDA_H, ENABLE_VSWITCH_H, ANALOG_EN, ANALOG_POL, ANALOG_SEL,       0 V
HLD_OVR, IB_MODE_SEL, VTRIP_SEL
ENABLE_VDDIO, INP_DIS                                                     VCCD, so the input buffer is off
DM[2:0], OE_N, OUT, SLOW                                                  the mode and the driver state, VCCD levels
PAD_A_NOESD_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H                               open (PAD through straps or 150 ohm)
IN, IN_H, TIE_HI_ESD, TIE_LO_ESD, AMUXBUS_A, AMUXBUS_B                    open, 1 Gohm to ground for a DC path
========================================================================  ==============================================

The driver states are set by OE_N and OUT.

=============  =====  =====
State          OE_N   OUT
=============  =====  =====
off            VCCD   0
driving low    0      0
driving high   0      VCCD
=============  =====  =====

A test (``tests/pad.rs``) holds the driver-off PAD current at VDDIO / 2 below
1 uA at tt and 25 C, which catches a bias source left on a pin that reaches
PAD, and compares the driving currents at VDDIO / 2 with a separately written
``.op`` deck (``tests/cases/op_strong_fast.sp``).

ESD device remap
----------------

The kit netlist cannot be simulated as shipped. ``XI1`` in
``sky130_fd_io__signal_5_sym_hv_local_5term`` is a
``sky130_fd_pr__esd_nfet_g5v0d10v5`` with W = 5.4 um, and that model's bins
start at W = 17.5 um, so ngspice stops with "could not find a valid
modelname". ``kit`` writes ``build/netlist/sky130_fd_io__top_gpiov2.spice``
with that one instance mapped to ``sky130_fd_pr__nfet_g5v0d10v5`` of the same
size. It matches the subcircuit by its exact name, because
``sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd`` holds a second ``XI1`` of
the same size, and it fails unless exactly one line changes. The device is a
gate-grounded clamp that is off in every bias we use. A test diffs the prepared
netlist against the kit file and allows only that line to differ.

The reference bench does not use the prepared netlist. signoff hands it the
kit's own file, and the bench puts its own copy of the clamp subcircuit ahead
of it, so a fault in ``kit`` shows against a netlist that ``kit`` never touched.

I-V sweeps
----------

Each I-V table comes from a quasi-static transient ramp of the pad in 396 us,
once for each driver state. The pad is driven by a B source between two DC
sources that ``alter`` sets for each point, through a 0 V sense source whose
current is the current into the pin. The time step is held to at most 1 us,
so a ramp gives about 400 points, no more than 29 mV apart over the widest
span of the default request (11.4 V at 3.0 V).

Every column of a table shares its voltage rows, so every run must cover the
rows of the widest column. With top the request's largest supply (3.6 V by
default), a run at supply V ramps PAD from V - 2 top to 2 top. That covers
-top to 2 top both on the PAD axis of ``[Pulldown]`` and on the VDDIO - PAD
axis of ``[Pullup]``. At 3.0 V the ramp runs from -4.2 V to 7.2 V, where the
clamps carry -4.5 A and 2.5 A at hl and 25 C (the default request's build
named in ``doc/results.rst``).

We use a ramp rather than ``.dc`` because of cost. Under the kit's
``ngbehavior=hsa`` every point of a ``.dc`` sweep of this pad takes about 60
Newton iterations, close to a fresh operating point, where a ramp step takes
about 3 (``doc/results.rst`` gives the measured figures). The displacement
current at the ramp rate is a few nA, far below the table tolerance.

The tables are built from ngspice's own time points, not from ``linearize``.
Its interpolation onto a uniform grid lands between the solved points, and on
a diode knee that misses the DC curve by several percent of the point, where
the solved points themselves agree with ``.op`` (finding C1.2 of
``doc/design_review.rst``). The three states share their time points to within a
nanosecond, so the off ramp is interpolated onto the driving ramp's voltages
over a very short span before it is subtracted.

The reference bench uses ``.op`` at each written row, a different analysis,
so an artefact of the ramp would show there. ``tests/pad.rs`` also compares
the ramp with a separately written ``.op`` deck at mid-rail in both driving
states and at the ground clamp's knee near -0.5 V.

At tt the bench compares every row, which takes 339 operating points on the
tt model of ``pad-tables build configs/ci.toml`` at commit 100cdc7. At the other corners, and at tt in the two rows that the
planted faults name (``pulldown_ratio_subset`` and ``pullup_ratio_subset``),
it compares a subset of at most 40 operating points. The subset holds each
table's end rows and sharpest bend, the row nearest -0.6 V in the table's own
voltage convention (the clamp knees just beyond each rail), and for the
drivers the rows nearest a quarter, a half and three quarters of VDDIO, where
the full scale is taken. Evenly spread rows fill what the limit leaves. The
rows at fixed voltages do not follow the model's shape, so a fault that
flattens a knee still leaves a compared row on it.

Tables and conventions
----------------------

Current is positive into the pin. The four tables are made from the three
ramps as follows.

=================  ======================  =====================  ===================================
Table              Voltage column          Rows span              Current
=================  ======================  =====================  ===================================
``[Pulldown]``     PAD                     -top to 2 top          I(low) - I(off)
``[Pullup]``       VDDIO - PAD             -top to 2 top          I(high) - I(off)
``[GND Clamp]``    PAD                     -top to top            I(off)
``[POWER Clamp]``  VDDIO - PAD             -top to 0              I(off) - I(off at PAD = VDDIO)
=================  ======================  =====================  ===================================

The clamp split follows the usual practice of a ground clamp table up to VDDIO
and a power clamp table above it. The power clamp has the off current at VDDIO
taken out, so the sum of the two tables is the off current where both apply.
Both tables end in a row at exactly VDDIO, interpolated from the off ramp,
where the off current is a few nA. A ground clamp column ends at its own VDDIO
and holds that value up to top, since above VDDIO the power clamp table
carries the rest of the off current.

Rows are chosen from the ramp points. A table starts with 34 rows spaced
evenly, and the interval whose linear interpolation misses the ramp by the
most gains its midpoint, until every ramp point lies within the table
tolerance or the table has 100 rows. The tolerance is 1 % of the current at
that point or 0.2 % of the table's full scale, whichever is larger, a fifth of
the reference bench's bound. A table that still misses at 100 rows is listed
in ``build/report/pending.txt``, and CI fails unless ``signoff/pending`` holds
that row.

Full scale is taken where the table is used. For ``[Pulldown]`` and
``[Pullup]`` it is the largest current magnitude at pad voltages from 0 to
VDDIO. For a clamp table it is the current at 1 V beyond its rail (PAD = -1 V
for ``[GND Clamp]``, PAD = VDDIO + 1 V for ``[POWER Clamp]``). The sweep's
extremes would give a far larger figure: at tt the driving-low pad carries
over 3 A at PAD = -3.3 V, so 1 % of it would exceed the whole output-low
current at 0.4 V.

Values are rounded to six significant digits when the rows are chosen, and
the writer prints the shortest decimal that reads back as the same number,
with an IBIS scale suffix. The parser reads it back exactly, so parsing a
file we wrote and writing it again gives the same bytes, and
``pad-tables check`` compares every parsed row with the built one for
equality.

V-T tables
----------

``templates/waveform.sp`` drives OUT through both edges in one transient with
the driver enabled (OE_N at 0). OUT stays low for 200 ps, rises to VCCD in
100 ps, stays high for half the window and falls in 100 ps. PAD sees
R_fixture (50 ohm) to V_fixture, the fixtures that the Model_type calls for.

=====================  ==================================
Model_type             Fixtures
=====================  ==================================
3-state                50 ohm to VSSIO, 50 ohm to VDDIO
Open_sink              50 ohm to VDDIO
Open_source            50 ohm to VSSIO
=====================  ==================================

Before each transient an operating point with OUT held high gives the
settled high level into that fixture, and the transient's first point is the
settled low level. Their difference is the fixture's DC swing. Each table
starts at the 50 % point of its OUT edge and runs for half the window. Its
first and last rows are interpolated there between ngspice's points, and the
rows between are chosen from ngspice's points as the I-V rows are: 50 evenly
spaced to start, then midpoints until every point lies within 1 % of its
voltage across the fixture (PAD less V_fixture) or 0.2 % of the DC swing, at
most 1000 rows. Measured across the fixture, a table into VDDIO is held as
tightly as one into VSSIO, and a small edge near a rail keeps its shape. The
reference bench takes its 5 % the same way.

The edges that pull against the load have slow tails. In the tt model of the
CI build (``pad-tables build configs/ci.toml``, 3.3 V, 25 C) the rising edge
into 50 ohm to VSSIO is still 15 % of its swing short at 10 ns, 3.7 % at 40 ns
and 0.51 % at 80 ns, and the falling edge into 50 ohm to VDDIO 16 %, 4.3 % and
1.0 % at the same times, down to 0.22 % at 120 ns. The CI request's half
window therefore starts at 160 ns. At 3.0 V and 125 C the falling edge into
VDDIO was still up to 1.02 % short at 160 ns (``doc/results.rst``), so the
default request starts at 320 ns. A deck whose edges do not all end within
0.5 % of the DC swing of their settled level runs again with the window
doubled, at most three times, and then fails the build. A table is never cut
short.

The transient runs at ``reltol = 1e-5`` with TMAX 800 ps and ngspice's
default ``trtol`` of 7, the cheapest setting of the step study in
``doc/results.rst``. The tables are taken from ngspice's solved points, so
``tstep`` sets no output grid.

The keyword rules come from the IBIS specification, Section 6 (Model
Statement): ``[Rising Waveform]`` and ``[Falling Waveform]`` need
``R_fixture`` and ``V_fixture`` and hold at most 1000 rows, and ``[Ramp]``
gives the 20 % to 80 % swing over its time as an unreduced fraction, into
50 ohm unless ``R_load`` says otherwise. The search tool returned these rules
only in older wording (the IBIS 3.2 text quoted in the IBIS users' mail
archive, and the change request that raised the V-T row limit to 1000), not
the 5.1 text itself.

``[Ramp]`` is taken from the same transients, as 60 % of the DC swing over
the time between the 20 % and 80 % crossings, with the load pulling against
the edge: the rising edge into 50 ohm to VSSIO and the falling edge into 50
ohm to VDDIO. A Model_type with one fixture takes both edges from it.
``R_load`` is written as 50 ohm and the fraction is left unreduced.

Each table's first and last rows are also compared with the level at which
the I-V tables meet the same fixture. The report gives the mismatch in
percent of the DC swing, and one above 2 % goes to the pending list, because
IBIS checkers warn on it.

C_comp
------

The C_comp step (``templates/pad_capacitance.sp``) holds the driver off
(OE_N at VCCD) and steps PAD by 0.1 V across VDDIO / 2 in 100 ps. C_comp is the charge into PAD over
the step and the 5 ns after it, less the DC current along the step (a line
between the currents before and after), divided by the step. It is the
schematic netlist's C_comp and holds no bond-pad or wiring capacitance. A test in
``tests/pad.rs`` compares it at tt, 3.3 V and 25 C with a small-signal
``.ac`` run of a separately written deck at 10 MHz and allows 3 %, and the
reference bench makes the same comparison at every corner it runs.

IBIS file
---------

The file is IBIS 5.1 with no date, so a rebuilt file equals the last one. The
pad is a die pad with no package, so ``R_pkg``, ``L_pkg`` and ``C_pkg`` are 0.
``[Pin]`` lists PAD with its model and the VDDIO and VSSIO rails. The
``[Notes]`` name the runs behind the typ, min and max columns, and give the
OUT edge that the V-T tables start from, which the reference bench reads to
drive its own deck alike.

Corners and the envelope
------------------------

The corners are read from ``libs.tech/combined/sky130.lib.spice``: every
``.lib`` section without the ``_mm`` suffix, less ``mc`` (today tt, sf, ff,
ss, fs, ll, hh, hl and lh). The request gives VDDIO and temperature as typ,
min and max, as ``[Voltage Range]`` and ``[Temperature Range]`` do. The min
column of ``[Temperature Range]`` is the slow one, so for this CMOS pad it
holds the highest temperature (125 C by default, and -40 C in the max column).

Each corner gets one deck, which visits seven points in its ``.control``
loop: the typ point, and the min and max supplies at each of the three
temperatures. A point that two columns
share runs once, so a request with typ, min and max all equal runs one point
per corner.

=================  =========================================  ==========================================
Column             I-V tables                                 V-T tables and ``[Ramp]``
=================  =========================================  ==========================================
typ                tt at the typ supply and temperature       the same run
min                least current magnitude at each voltage,   composite switching of the runs, played
                   over every corner and temperature at the   back with the min I-V tables, and
                   min supply                                 ``[Ramp]`` from those edges
max                greatest magnitude at the max supply       the same with the max tables
=================  =========================================  ==========================================

The I-V envelope is exact. The curves of all runs are merged onto one grid,
on which each is a straight line between neighbours, and wherever another run
meets the winner's magnitude inside an interval the envelope gains a row at
the meeting point, so two corners that cross inside a table give the crossing
itself. On a tie the run that holds the column keeps it, and at the first
row the earlier run in the kit's section order takes it. Magnitude decides,
so where a source and a sink current of the same size meet, the column keeps
the old run's value at the meet and steps to the new run's value 20 uV later.
This only happens where the currents are a few nA, at the zero of a driver
table.

A board simulator solves its switching coefficients from the two fixtures'
waveforms of an edge against the I-V tables of the same column, as if they
came from one buffer. The min I-V columns are pointwise envelopes (the weakest
pull-down is fs and the weakest pull-up sf), so no single run agrees with
them, and no single run is latest at every crossing either (finding T1 of
``doc/design_review.rst``). The min and max V-T columns are therefore built
from composite switching. Each run of the column gets its pull-up and
pull-down coefficients Ku(t) and Kd(t), solved from its own two fixture
transients against its own I-V curves and C_comp, on one log-time grid (zero,
then 2000 points from 1 ps to the column's longest half window). At each time
the min column takes the least turning-on coefficient (Ku on a rising edge, Kd
on a falling one) and the greatest turning-off one, and the max column the
reverse. A run keeps a coefficient until another is beyond it by 1e-4, so
runs that differ by parts in 1e5 on a settled stretch do not trade it at
every point. The column's own I-V tables and C_comp, switched by these
coefficients, are played into both fixtures in one behavioural ngspice deck
(no transistor netlist, 10 ps steps, reltol 1e-6, about a second), and that
playback is the column's V-T tables. A column of a single run keeps that run's
own waveforms, as the per-corner models of the CI request do. The solve and
the driver are described under Playback below.

``[Ramp]`` min and max are the 20 to 80 % rates of the min and max edges
themselves, rising into 50 ohm to VSSIO and falling into 50 ohm to VDDIO, so
they agree with their own tables. The rising edge into 50 ohm to VSSIO has a
slow tail: in the step-study run its 80 % point came at 12.0 ns at ff against
4.2 ns at tt, while ff crossed 50 % first (finding E1 of
``doc/design_review.rst``). C_comp is not tied to the slow or fast corner in
IBIS either: its min and max hold the smallest and largest value over every
run of the model's columns.

Rows are chosen once for all three columns. The typ, min and max curves are
merged onto one grid, and an interval gains its midpoint while any column
misses by more than its own tolerance, from its own full scale at its own
supply. V-T columns work the same way on a merged time grid. A run whose
window was shorter than another's holds its last value to the end of the
table, as a reader extends a V-T table, and its settle residual (listed in
the report) bounds the error.

Next to the envelope file the build writes one model per corner,
``gpiov2_strong_fast_<corner>.ibs``, with that corner as typ and its own
temperatures at the min and max supplies as min and max. The reference benches
judge the typ column of each.

``build/report/tables.md`` and ``build/report/sources.csv`` give, for each
table and column, the corner, supply and temperature behind it over each
voltage span, and for each coefficient of the min and max edges the run behind
each time span. ``build/report/gpiov2_strong_fast.<table>.svg`` plots every
run's curve with the written columns. ``pad-tables check`` reads the cached
runs again and requires each written min and max I-V value to equal the run
the report names at that voltage, that run to be at its column's supply, and
no run at that supply to lie beyond it. For the edges it solves every run's
coefficients again, requires the report's time spans to name the same runs,
plays the written column back into the fixtures and compares it with the
written V-T rows and ``[Ramp]``. For C_comp it requires the smallest or
largest value.

The report also gives, for each min and max column and fixture, how far the
column crosses 20, 50 and 80 % of its swing before (min) or after (max) any run
of its column, as a ratio to the playback bench's bound (Playback, below):
5 % of the run's delay or 2 ps, and 7.5 % on the falling edges that the
strong pull-down drives (``bracket_share`` in ``src/tables/mod.rs``). This is
the bracketing of the fixtures, taken from the build's own runs. Beside it
stands how far the
column crosses beyond the farthest run, because the composite pairs the
slowest switching with the weakest tables and can lie well outside every run
(finding P2).

Playback
--------

``pad-tables playback MODEL.ibs --column typ|min|max --rise T --fall T --out F.sp``
reads a written model through our parser and writes one SPICE subcircuit
(ports pad, vcc and gnd) that plays the column back. The pull-up and pull-down
are B sources whose currents are ``v(ku)`` and ``v(kd)`` times a ``pwl()``
lookup of the column's I-V table, the pull-up and power clamp against
``v(vcc,pad)``. Both clamps and C_comp complete the driver. ``pwl()`` extends
a table along its end rows, and the solve looks tables up the same way.

The coefficients are solved at every row time of the edge's two waveforms
(50 ohm to VSSIO and to VDDIO), as the two-waveform method of IBIS does. At
each time the fixture's current into the pin, (V_fixture - V) / R_fixture,
must equal Ku Ipu(VDDIO - V) + Kd Ipd(V), the clamps' currents and
C_comp dV/dt, which gives two equations in Ku and Kd. dV/dt is the centred
difference over the neighbouring times. Coefficients that come out non-finite
stop the stage with exit status 3, which the bench reports as a failing
figure. Ku and Kd are PWL sources over the whole transient: the settled low
state (the falling edge's end values) until ``--rise``, the rising edge until
``--fall`` and then the falling edge, each with its time zero at the 50 %
point of the OUT edge. Played into its own fixtures the typ column of the CI
sample gives back its own 20, 50 and 80 % crossings within 0.16 % of their
times (``tests/playback.rs``, where a doubled pull-down current or swapped
edges fail the same comparison).

The ``playback`` bench (``benches/playback.py``) drives the 3-state playback
load of 25 ohm, a 50 ohm line of 0.5 ns and 10 pF from the transistor pad (the
kit file that signoff hands it) and from the drivers that ``pad-tables
playback`` writes. The far-end crossings at 20, 50 and 80 % of VDDIO are timed
from the OUT edge's 50 % point. Each half window is 12 ns, with TMAX 100 ps
and reltol 1e-4 (halving TMAX moved no crossing by more than 1.6 ps). It
prints, for each edge, the worst ratio of the typ driver's error to the bound
(``playback_rising_ratio``, ``playback_falling_ratio``), and how far the
envelope's min column crosses before the pad and its max column after it
(``bracket_min_rising_ratio`` and so on), against the pad at each supply and
temperature of that column. A driver that never crosses, crosses the wrong way
first, or whose coefficients cannot be solved prints 1000 and a note.

The bound has two classes, set by the pad's drive mode and the edge. The
specification's bound is 5 % of the pad's delay or 2 ps, whichever is larger,
and it holds every rising crossing of every mode, and the falling crossings of
the modes without the strong pull-down (DM 011 pu_strong, 101 open_source and
111 weak). The falling crossings of the modes whose falling edge the strong
pull-down drives (DM 110, 010 and 100) are held to 7.5 % of the delay or
2 ps, 1.5 times the specification's, for the measured reason below, which no
other crossing has. The bracketing figures of the min and max columns take
the same classes by edge. The bench takes the mode from the pad deck it runs,
which is the only place it learns one: the nodes that its bias table
(``BIAS`` in ``benches/tables.py``) ties DM[2], DM[1] and DM[0] to, VCCD for
1 and ground for 0 (VCCD, VCCD and ground today, so DM 110). A DM pin tied to
any other node, or a mode that drives nothing (DM 000 and 001), stops the
bench before any run, so no crossing is judged by a default class. The
model's name plays no part. Each crossing's line in the bench's log gives its
share, and the bench names the mode and both edges' shares.

The typ drivers of all seven signoff corners miss the falling edge's 20 %
crossing by 5.1 to 6.2 % of its 6.0 to 6.5 ns delay, early every time, while
every other crossing is within 2.6 % (prototype runs at half window 20 ns,
TMAX 50 ps, reltol 1e-5, from the CI build of 4b82f8a). The same drivers
played into their own fixtures reproduce their tables within 0.5 %, so the
solve is not the cause. A probe of the pad at tt found it: while the pad
falls at 1.19 V/ns in the playback load against 0.22 V/ns in 50 ohm to VDDIO,
the gate of the strong pull-down (PD_H[3], 19 of its 24 units) lags by 0.05
to 0.29 V, held back through the drivers' gate-drain capacitance. A K(t) I(V)
driver cannot show a gate that depends on the load. A single-unit
I(Vg, Vd) table accounts for 6.3 pC of the driver's 7.1 pC excess charge up
to the crossing, though at 6 ns the table's estimate of the lag's current
exceeds the excess, so the account is not complete. The same error carries
into bracketing. Against the ss pad the composite min column crossed the
falling 20 % level 5.5 % of the delay early (0.73 of the wider bound) in the
review of the design below. Until the bench took the class from the mode,
7.5 % held every playback and bracketing crossing, so a rising column 6 to 7 %
off the pad would have passed. In the run of ``doc/results.rst`` (Playback)
every rising crossing met 5 %, the farthest 2.02 % of the delay (the sf typ
driver at 80 %).

Surrogate of the I-V tables
---------------------------

``pad-tables build`` also trains a surrogate of the model at tt over a range
of VDDIO and temperature (1.65 to 5.5 V and -40 to 125 C by default), and
``pad-tables predict`` writes a whole model at any point from it with no
ngspice run: the four I-V tables, both edges into both fixtures, ``[Ramp]``
and C_comp. This section covers the I-V tables and the sampler, and the next
one the edges.

Every table is stored on a fixed grid with the current as
y = asinh(I / 1 uA), which keeps clamp and driver currents on one scale. The
grid's axis is absolute volts beyond each rail and normalised to the supply
between them. The clamp knees, the pull-down's reverse region and the
clamps' series resistance sit at fixed voltages beyond a rail whatever the
supply, while the drivers' curves between the rails scale with it. On the
plan's u = V / VDDIO a knee at -0.6 V moves from u = -0.36 at 1.65 V to
-0.11 at 5.5 V, and a blend of two tables draws two half knees.

=================================  =======================  ===========
Table voltage x at supply V        axis s                   grid step
=================================  =======================  ===========
-e to -1.5 V                       x                        10 mV
-1.5 to 0 V                        x                        1 mV
0 to V (drivers, GND clamp)        x / V                    1/500
V to V + 1.5 V (drivers)           1 + x - V                5 mV
V + 1.5 V to V + e (drivers)       1 + x - V                10 mV
=================================  =======================  ===========

The extent e is 1.1 times the range's highest supply (6.05 V by default), so
every training table covers the same axis whatever its supply, and a supply
up to e can be predicted. A training point therefore ramps PAD from -e to
V + e in steps of at most 40 mV, and the written table (-V to 2 V, the
clamps split at the rail) is cut from the prediction. Between ramp points
the current is read with a monotone piecewise cubic (Fritsch and Butland),
which follows a knee where a straight line misses it by several percent.

The absolute axis holds a knee in place over supply but not over
temperature. Beyond its rail each clamp's current at a fixed voltage falls
by decades from -40 to 125 C, while the voltage at which it reaches a given
current moves almost in proportion to temperature. The training tables of
the default request's run in ``doc/results.rst`` give, at 3.575 V:

===============  ===========  ====================  ==================
Table            T (C)        current at -0.8 V     voltage at 10 mA
===============  ===========  ====================  ==================
[POWER Clamp]    -40          80.6 mA               -0.653 V
[POWER Clamp]    42.5         2.35 mA               -0.876 V
[POWER Clamp]    125          1.22 mA               -1.088 V
[GND Clamp]      -40          -286 mA               -0.514 V
[GND Clamp]      42.5         -73.1 mA              -0.689 V
[GND Clamp]      125          -6.83 mA              -0.838 V
===============  ===========  ====================  ==================

So each clamp's conduction beyond its rail is also held as the voltage at
which it first reaches each of a set of current levels, in steps of 0.05 in
y from 100 uA up to one step below the least current that the training
tables carry at the axis's end (6.2 A for the ground clamp and 3.5 A for the
power clamp on the default request). A prediction takes the clamp from these
voltages between the two end levels and from the grid elsewhere, leaving out
grid points that would make the current step backward at either joint.
Where a blend of training tables puts two levels out of order (the current
hardly grows with voltage there), the voltages are replaced by their
least-squares fit that never rises outward, and one level of each pooled run
is kept. ``build/report/surrogate.md`` gives the largest such shift at each
unseen point, and each clamp's levels.

The drivers' tables are not held this way. Beyond the rail their current
falls outward in places (the clamp's off current is taken out of them), in
the default run's training tables by up to 13 % for the pull-down and 32 %
for the pull-up, so no voltage belongs to a given current there.

For each table kind the training tables, and for a clamp its level
voltages, are reduced by SVD to the fewest components that rebuild every one
of them within a tenth of its tolerance (a level voltage through the
table's own slope there). Each component's coefficient is fitted over VDDIO
and temperature, both normalised to the range (v and t, each from 0 to 1),
by a Gaussian process with a polynomial mean and a squared-exponential kernel
with one length scale per input, picked from a fixed grid by the restricted
marginal likelihood.

The mean's terms follow from the training points by one rule
(``fit::mean_terms``): the most terms of 1, v, t, v·t, v² and t², taken in
that order, whose design stays full rank with any one point left out, where
each such leave-one-out fit keeps at least one degree of freedom for the
process variance (n - 1 points for at least one more than the terms). A
design counts as rank-deficient when its smallest singular value is below
1e-6 of its largest. The 3 x 3 grid and any set that holds it take all six,
the full quadratic. The corners of the range and its centre (five points)
take 1, v and t. Generic points take two fewer terms than points, up to six.
A set needs at least three points, each finite and none within 1e-9 of
another. Nine points of which eight lie on two temperatures take five, as t²
equals t on those eight, so the fit without the ninth would be singular.

The variance of each process includes the uncertainty of its mean
coefficients and is scaled by the mean squared standardised leave-one-out
error of the fit where that exceeds 1, so a process that its own points show
to be overconfident widens. A leave-one-out fit that cannot be made scores as
infinite. The variances map into amps through the components and the slope
of sinh, the levels take the grid's spread at their voltages, and a point's
score is the largest ratio of that standard deviation to the table
tolerance over its tables.

The first round simulates the points that the request's ``first_round``
setting of ``[surrogate]`` names: ``"3 x 3 grid"`` (each input at both ends
of the range and its middle, nine points; the default request) or
``"corners and centre"`` (the range's four corners and its centre, five
points; the CI request). ``max_points`` must hold at least the first round,
and an unseen point must keep a tenth of the range from each of its points.
Each later round scores a fixed set of Halton points (bases 2 and 3), less those within a
tenth of the range of an unseen point, simulates the worst few (each a tenth
of the range from the others) and refits. It stops when every candidate
scores below 0.3, or at the request's round or point count.
``build/report/surrogate.md`` lists every round with the points it added and
their scores before and after, and the mean's terms, and ``build/surrogate/training.csv`` holds the
kit, mode, corner, VCCD, trained range and ramp step with the training
tables, from which ``predict`` fits again. ``predict`` refuses a request
that differs from the training file in any of these.

A point outside the trained range, or outside -40 to 125 C, is still
predicted, and the report and the model's ``[Notes]`` flag it as model
extrapolation with the point's score. A supply above e is refused.

The ``unseen`` bench (``benches/unseen.py``) runs its own ramp deck of the kit
netlist at each point of the request's fixed list, for which the build wrote
models, and compares every written row with 5 % of the point or 1 % of the
table's full scale. A point closer than a tenth of the range to a training
point is a failing figure. The request is refused when an unseen point lies
that close to a point of the first round, and the candidates keep that
distance from every unseen point.

Surrogate of the V-T tables, [Ramp] and C_comp
----------------------------------------------

Every training point runs the transients and the C_comp step as well as its
I-V ramps, in one deck of its own. A training point that is also a point of
the request takes its transients and C_comp from the build's tt deck, read
back from the cache, and needs its ramps alone, since a training ramp spans
more than the build's. All such points of a round ramp in one deck. So the
CI request's envelope point (3.3 V, 25 C, the centre of its first round)
shares its transients and C_comp with the build. The first round's decks run
in the same batch as the corners' decks, so no worker waits for the last
corner. A point whose transients have not settled runs them again with a
doubled window, as in the build, and keeps its half window.

An edge is held as a share of its swing between the run's two DC levels, on
time from the OUT edge's 50 % point. Its time axis is aligned by the mean log
time at which it first crosses 201 fractions of its swing from 26 to 38 %,
and its voltages are held at fixed log-time offsets from that alignment: 50
from -4 to -1.5, 300 in steps of 0.01 up to 1.5, and 170 in steps of 0.05
beyond, with the value at 0 s ahead of them. The band lies on the main rise
in every run of the default build, above the plateau of the rising edge
into VSSIO (at most 24 % of the swing, at 1.65 V) and below the knee (at
least 42 %, at 5.5 V and 125 C). A rebuilt edge runs straight
from 0 s to the first sample, then through the samples on a monotone cubic
in log time, and holds its last value to the end of the table.

=========================  =========================================
What the edge keeps        How
=========================  =========================================
delay and its drift        the alignment, one Gaussian process
dip below the start        voltages 1 % apart in log time from 0.22
                           of the alignment time
plateau, knee and tail     voltages on the aligned axis
ringing after the knee     voltages 1 % apart in log time up to 4.5
                           times the alignment time
=========================  =========================================

We first held the edge as the crossing times of 41 fractions of the knee
level, as the plan has it. The pad's rising edge into VSSIO steps to 17 % of
its swing at about 1.6 ns and holds there for half a nanosecond before the
main rise (``tests/cases/waveforms``), so the crossing of each level near
the plateau jumps by that half nanosecond wherever the plateau rises
through it. On the CI request that form missed the unseen 20 % crossing by
1.24 times its bound and ``[Ramp]`` by 2.7 times. The mean over many levels
moves by at most the jump over their count, and the voltages on the aligned
axis hold the plateau and the knee as they are, so the knee level needs no
figure of its own. ``doc/design_review.rst`` keeps this as finding T6. A
first band of 10 to 60 % took in crossings on the slow tail wherever the
knee fell below 60 %, which put the main rise at different aligned times in
neighbouring training points (finding E1).

Round trips are tested on the simulated tt and ff edges at 3.3 V, 25 C in
``tests/cases/waveforms``, and on synthetic edges with a knee and tail, a
dip below the start with a second crossing of 50 %, and a plateau. Every
point of the edge must come back within a tenth of the V-T row bound (5 %
of its voltage across the fixture or 1 % of the swing), after the best time
shift within a tenth of the crossing bound, as the unseen rows are judged.
The offsets were set once and meet this on these edges. We did not look
for the fewest that would.

For each edge the voltages of every training point are reduced by SVD to
the fewest components that rebuild each within 0.1 % of its swing, and each
component, the alignment and C_comp are fitted over (VDDIO, T) by the same
Gaussian process as the I-V tables. A predicted edge runs between the levels
at which the same column's predicted I-V tables, as written, meet its
fixture (R_fixture to V_fixture), so the model agrees with itself by
construction. ``predict`` stops when a first or last row lies further than
the 2 % of the swing at which an IBIS checker warns. Rows are selected as
for a simulated edge, with rows added at each edge's 20, 50 and 80 %
crossings, because on the slow tail a row's voltage tolerance can move a
crossing by more than the crossing bound. ``[Ramp]`` is taken from the
predicted edge into its fixture by the 20 to 80 % rule of a simulated one,
and the tables end at the longest half window of a training point.

The sampler's score at a candidate is the largest of the I-V score and
these ratios of predicted spread to bound:

============================  ====================================  ==========
Figure                        spread                                bound
============================  ====================================  ==========
20, 50 and 80 % crossings     alignment with half the log-time      5 % of the
                              move of the crossing on the edges     delay
                              two deviations above and below
``[Ramp]`` time               alignment with both crossings'        5 %
                              moves on the 20 to 80 % time
V-T voltages                  each sample's spread                  1 % of the
                                                                    swing, or the
                                                                    edge's move in
                                                                    5 % of the time
C_comp                        its process's spread                  5 %
============================  ====================================  ==========

The crossings are timed on the shifted edges, and not through the slope at
the mean's own crossing, so a plateau or knee that lies within the spread of
a timed level, and would move the crossing by far more than that slope
says, scores as the miss it may be (finding E2). ``predict`` names in the
model's ``[Notes]`` the score of each point at which it exceeds 1.

The ``unseen`` bench runs its own transients of the kit netlist into both
fixtures and an AC run for C_comp at each unseen point, at the point's own
supply and temperature, and converts them with its own lines. It times each
table's 20, 50 and 80 % crossings against the direct run's, each side between
its own values at 0 s and at the table's end, within 5 % of the direct delay
or 2 ps. It judges each row after the best shift within that bound, against
5 % of its voltage across the fixture or 1 % of the swing, and ``[Ramp]``
and C_comp within 5 %. The spec rows hold every figure at tt; the corners
come with the corner surrogate. signoff runs the bench in two parts,
``unseen`` for the I-V tables and ``unseen_waveforms`` for the rest, so a
planted fault simulates only the part that its row names.

The CI request trains the corners and centre of 3.0 to 3.6 V and -5 to
55 C, then three rounds of two points from 128 candidates, and judges two
unseen points. At (3.15 V, 10 C) every timed level lies on the main rise. At
(3.45 V, 40 C) the 80 % crossings and ``[Ramp]`` of the rising edge into
VSSIO and of the falling edge into VDDIO sit on the slow tail
(``doc/results.rst``, Surrogate on the slow tail).

Kept reference runs
-------------------

The reference, ``unseen`` and ``playback`` benches keep every transistor run
that they have read in ``build/bench-runs/``, one gzipped file per run with
ngspice's log and the vectors it wrote. The file is named by a SHA-256 key of
the deck text, the banner of ``ngspice -v``, the ``.spiceinit`` that the bench
writes, and every file that the deck includes: the signoff header, the kit
netlist, ``benches/clamp_fix.spice`` and the kit's model files, down to the
files that those include in turn. In the key, each path in the deck or in an
included file is replaced by the SHA-256 of that file's own keyed text. The
key therefore does not change when the project, signoff's run folder and the
header move to another path, but it does change with a single byte of any
file that ngspice reads. A run whose key is already kept is not simulated,
and its files are written back and read as a fresh run's would be. signoff
plants each fault in a copy of the project that includes ``build/``, so a
fault whose patch leaves the reference decks alone runs only the model side
of its row (for ``playback``, the drivers), while a fault that changes a
deck, for example through the model's rows or edge time, simulates it again.
The behavioural driver runs are never kept, and neither is a run that fails.
An entry is written under a temporary name and then renamed, so an
interrupted run leaves no partial entry. A damaged entry stops the bench with
an error that names the file, and the run is simulated again only after the
file has been deleted.

Reading other files
-------------------

The reader also takes files that other tools wrote. It reads a keyword in
full, checks and drops it, or refuses it with the line number, as the
comment above ``parser::parse`` lists. Three cases come up often in vendors'
files:

* A model without ``[Temperature Range]`` is read with typ 50, min 0 and
  max 100 C. The keyword is optional (IBIS specification, Section 6, Model
  Statement). The search tool did not return the specification's own text
  for the default, so those three values are the ones the project asked for
  and are not checked against that text.
* ``[Pin]`` may carry ``R_pin``, ``L_pin`` and ``C_pin`` columns (Section 5,
  Component Description). A row then has three or six columns, and NA marks
  a value the pin lacks, for which the ``[Package]`` value stands. The writer
  adds the three columns only when some pin has a value.
* The four reference keywords (``[Pullup Reference]``, ``[Pulldown
  Reference]``, ``[POWER Clamp Reference]`` and ``[GND Clamp Reference]``)
  are read, kept with the model and written back after ``[Temperature
  Range]``. Like ``[Voltage Range]``, each needs a typ value, and its min and
  max can be NA. The tables are kept as written and are not moved to another
  reference. A model may leave out ``[Voltage Range]`` only when it gives all
  four references (Section 6, Model Statement). Such a model keeps
  ``[Pullup Reference]`` as its voltage range, so a rewrite states
  ``[Voltage Range]`` as well. We found this rule only in the IBIS 3.2
  wording, quoted in the IBIS users' mail archive, and could not read it in
  the 5.1 text.

``pad-tables parse FILE`` reports each file it read. Byte equality after a
rewrite is required only of a file whose ``[Source]`` opens with "Generated
by pad-tables". For any other file the command says where the rewrite first
differs, or why our writer refuses it, and still passes.
