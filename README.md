# inferred-pad-tables

`pad-tables` characterises the sky130 GPIO pad (`sky130_fd_io__top_gpiov2`) in
ngspice and writes IBIS models of it. It runs the kit's transistor netlist with
the kit's own device models. That netlist carries no layout parasitics (its
devices have no drain and source areas, and the bond-pad subcircuit is
empty), so the models leave out the capacitance of the bond pad and its
wiring. The tool turns the results into IBIS tables and writes an
`.ibs` file that board simulators and IBIS parsers read. Every number in a
written model comes from our own ngspice runs.

Today the tool builds a complete output model of `gpiov2_strong_fast` (DM 110,
SLOW 0): the four I-V tables, two rising and two falling waveforms into
50 ohm, `[Ramp]` and `C_comp`. The typ column is tt at VDDIO 3.3 V, VCCD 1.8 V
and 25 C. The min and max columns are the envelope over every process corner
of the kit's `libs.tech/combined/sky130.lib.spice` (today nine) at VDDIO 3.0 V
and 3.6 V, each at 125, 25 and -40 C, and the build report names the corner
and temperature behind each extreme. Their waveforms come from the envelope of
the runs' switching coefficients, played back with the column's own I-V
tables, so each column agrees with its own tables. What is still to come stands in
`signoff/pending`. The method is in `doc/method.rst` and measured figures in
`doc/results.rst`.

## Commands

On a fresh machine these two commands do all the set-up. The first runs the
main job on the built-in default request, the second passes the tests:

    PDK_ROOT=/path/to/pdks cargo run --release -- build
    PDK_ROOT=/path/to/pdks scripts/test

The build writes `build/ibis/gpiov2_strong_fast.ibs` (the envelope) and one
model per corner next to it (`gpiov2_strong_fast_ss.ibs` and so on), the
report in `build/report/` and keeps every ngspice result in `build/cache/`, so
a second build reuses them. The default request runs nine decks of seven
points each, one a corner with the I-V ramps, the transients and the C_comp
step in each, and then trains the surrogate (up to 51 points at tt, written to
`build/surrogate/`); `doc/results.rst` gives both times. `--corners tt,ss` characterises only
those corners and writes only their own models, for work on one corner, and
with `--tables iv` it runs the ramps alone and writes the I-V tables alone of
those corners (a file with no V-T tables, `[Ramp]` or C_comp, so not a whole
model). `scripts/test` makes the peer parser's virtualenv in
`build/venv` (or reuses one that imports the pinned pyibis-ami) and then runs
`cargo test --release --locked`. When the virtualenv cannot be made, every test
still runs and the peer parser tests fail with the cause. With an empty HOME,
point `RUSTUP_HOME` at the machine's rustup folder (`/root/.rustup` on our
machines).

`pad-tables check` parses the written files back and compares them with the
built tables, and checks each min and max column of the envelope against the
cached run that the report names for it. `pad-tables parse FILE` reads any IBIS file. A file that
pad-tables wrote must survive our parser and writer byte for byte, and for
any other file the command says that the file was read and where writing it
again first differs.

The build also trains a surrogate of the model at tt over the request's
`[surrogate]` range. Its first round is that table's `first_round` setting:
`"3 x 3 grid"` (nine points, the default request) or `"corners and centre"`
(the range's four corners and its centre, the CI request), and
`max_points` must hold at least that round. The fit's mean takes as many of
the terms 1, v, t, v·t, v² and t² as the points carry (`doc/method.rst`,
Surrogate of the I-V tables). `pad-tables predict [REQUEST] --vddio V --temperature T`
writes a whole model at any point from it, with no ngspice run: the I-V
tables, both edges into both fixtures, `[Ramp]` and C_comp. Without a point
it writes the request's typ, min and max columns at tt. A point outside the
trained range is flagged as model extrapolation in the file's `[Notes]`. The
corners beyond tt are not predicted yet.

`pad-tables playback MODEL.ibs --column typ --rise T --fall T --out F.sp`
writes one column of a written model as a behavioural SPICE subcircuit (ports
pad, vcc and gnd), with its edges' input 50 % points at T seconds. The
`playback` bench of signoff (`benches/playback.py`) drives a 25 ohm, 50 ohm
0.5 ns line and 10 pF load from it and from the transistor pad at each corner.

`pad-tables step-study REQUEST` runs the waveform deck at tt, ss and ff with
a ladder of time steps and reports which setting holds the crossing times
(`doc/results.rst` has the run behind today's setting).

`python3 benches/compare.py BEFORE AFTER` measures how far the models of one
build lie from another's, given as two folders of `.ibs` files (`build/ibis`
of each build) or as two files. For each file and table kind it prints the
largest difference as a fraction of its bound, and where it lies. I-V tables
are compared at the rows of both builds against 5 % of the earlier value or 1 %
of the table's full scale, V-T crossings at 20, 50 and 80 % against 5 % of the
earlier delay or 2 ps, V-T rows at equal times against 1 % of the swing, and
`[Ramp]` and C_comp against 5 %. It exits 0 whatever the ratios, and fails
when a file, table or column is missing in one build or cannot be read.

`bash .ci/run` installs what the project needs, runs `scripts/test`, builds
`configs/ci.toml` (every corner at the one point 3.3 V and 25 C, so CI's min
and max columns span the corners alone), runs the peer parser, runs the
reference and playback benches at the kit corners that signoff cannot express
(hl and lh, `benches/own_corners.py`) and signs off. `samples/gpiov2_strong_fast.ibs` is
the default request's model and `samples/ci/gpiov2_strong_fast.ibs` the CI
request's, which signoff compares with the one CI builds. The benches keep
their transistor runs in `build/bench-runs/`, keyed by the deck and every file
it reads, so a planted fault whose patch leaves the reference decks alone
simulates only the model side of its row (`doc/method.rst`, Kept reference
runs).

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's `ngbehavior=hsa` |
| the sky130A kit in `$PDK_ROOT` | `libs.tech/combined/sky130.lib.spice` and the pad netlist |
| `signoff` | the project's sign-off, `signoff run signoff/gpiov2.toml` |
| pyibis-ami (PyPI) | a second IBIS parser, in a virtualenv |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending` with its reason.

The peer parser is the parser of PyIBIS-AMI (`pyibis-ami`). Version 10.1.0
skips `[Rising Waveform]` and `[Falling Waveform]` unread (its parser lists
them with `skip_keyword`), so for the V-T tables only our own parser and the
reference bench speak. The IBIS parser
named in our plan, pybis, is not served by the package registry: the PyPI name
pybis belongs to an unrelated project, so pyibis-ami is the nearest served IBIS
parser.

## Checks that do not apply

No Liberty, SPEF or SDF file is written, so OpenSTA and Yosys have nothing to
read, and signoff's Liberty checks (logic, liberty, arcs, reference) are set
aside with `no_liberty`. Its spec rows judge the IBIS tables instead.
