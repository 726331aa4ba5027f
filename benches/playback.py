"""Playback of the gpiov2 IBIS drivers into a loaded line, timed against the transistor pad."""

import bisect
import os
import re
import subprocess
import sys
import time

import tables
from tables import BenchError, EDGES

BINARY = os.path.join("target", "release", "pad-tables")
UNSOLVED = 3
REASON = "pad-tables: "
DRIVER_TIMEOUT = 300
PORTS = ("pad", "vcc", "gnd")
COLUMNS = ("typ", "min", "max")
SUFFIXES = {"typ": "", "min": " min", "max": " max"}
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")
ANALYSIS_MATCH = 1e-3

FRACTIONS = (0.2, 0.5, 0.8)

# The bound is the specification's 5 % of the pad's delay or 2 ps, whichever is larger. Falling crossings of a
# mode whose falling edge the strong pull-down drives get 7.5 % instead: in the unlike load that pull-down's gate
# lags, which K(t) I(V) cannot show (doc/method.rst, Playback). No other crossing has that cause.
SPEC_SHARE = 0.05
GATE_LAG_SHARE = 0.075
BOUND_FLOOR = 2e-12

# Output modes of the pad by DM[2], DM[1], DM[0], as the pad deck ties those pins (tables.BIAS), and the modes
# whose falling edge is the strong pull-down's. DM 000 and 001 drive nothing, so they have no playback bound.
DM_PINS = ("DM[2]", "DM[1]", "DM[0]")
DM_LEVELS = {"0": "0", "vccd": "1"}
MODES = {"010": "pd_strong", "011": "pu_strong", "100": "open_drain", "101": "open_source", "110": "strong",
         "111": "weak"}
STRONG_PULLDOWN = ("010", "100", "110")

PENALTY = 1000.0
FIGURES = (("playback", "typ"), ("bracket_min", "min"), ("bracket_max", "max"))
NAMES = tuple(f"{prefix}_{edge}_ratio" for prefix, _ in FIGURES for edge in EDGES)

# Load and window
LOAD = ("rseries pad a 25", "tline a 0 b 0 z0=50 td=0.5n", "cload b 0 10p")
TSTEP = tables.TSTEP

# At tt the far end comes within 0.5 % of VDDIO 9.8 ns after the rising edge, and 10.9 ns at sf, so the falling
# edge starts 12 ns after it. Halving TMAX moves no crossing by more than 1.5 ps (0.05 %), and reltol 1e-4 keeps
# them within 1.2 ps of reltol 1e-5 in 60 % of its run time.
HALF = 12e-9
TMAX = 100e-12

# KLU would save a quarter of the run, but at sf it stalls on one time point, so the default solver stays
OPTIONS = "reltol=1e-4"


# Models

def check_type(path, model):
    if model["model_type"].lower() != "3-state":
        raise BenchError(f"{path}: Model_type {model['model_type']} is not 3-state, "
                         f"and the playback drivers are built for 3-state pads only")


def column_supply(path, model, column):
    supply = model[f"voltage range{SUFFIXES[column]}"]
    if supply is None or not supply > 0:
        raise BenchError(f"{path}: [Voltage Range] gives no positive {column} supply")
    return supply


def column_temperatures(path, model):
    values = []
    for column in COLUMNS:
        value = model[f"temperature range{SUFFIXES[column]}"]
        if value is None:
            raise BenchError(f"{path}: [Temperature Range] gives no {column} temperature")
        values.append(value)
    return values


def same_point(one, other):
    return abs(one[0] - other[0]) <= tables.VOLTAGE_MATCH and abs(one[1] - other[1]) <= tables.TEMP_MATCH


def pad_points(corner, supplies, temperatures):
    """Distinct (supply, temperature) runs of the pad, the corner's own first, and the runs each column meets."""
    points = [corner]
    chosen = {"typ": [0]}
    for column, supply in supplies.items():
        chosen[column] = []
        for temperature in temperatures:
            point = (supply, temperature)
            index = next((index for index, known in enumerate(points) if same_point(known, point)), None)
            if index is None:
                points.append(point)
                index = len(points) - 1
            if index not in chosen[column]:
                chosen[column].append(index)
    return points, chosen


def place_of(point):
    return f"{point[0]:g} V {point[1]:g} C"


# Drivers from pad-tables

def remove(path):
    try:
        os.remove(path)
    except FileNotFoundError:
        pass
    except OSError as error:
        raise BenchError(f"{path}: cannot remove the file of an earlier run ({error.strerror})")


def write_driver(command, model, column, rise, fall, out):
    """The driver's subcircuit name, or None and the reason pad-tables could not solve the column."""
    if not os.path.isfile(command[0]):
        raise BenchError(f"{command[0]}: no such program, build pad-tables with cargo build --release")
    arguments = command + ["playback", model, "--column", column, "--rise", tables.spice_number(rise),
                           "--fall", tables.spice_number(fall), "--out", out]

    # A driver left by an earlier run must not stand in for one that pad-tables failed to write
    remove(out)
    try:
        result = subprocess.run(arguments, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=DRIVER_TIMEOUT)
    except OSError as error:
        raise BenchError(f"cannot start {command[0]} ({error.strerror})")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(arguments)} did not finish in {DRIVER_TIMEOUT} s")

    if result.returncode == UNSOLVED:
        reasons = [line[len(REASON):].strip() for line in result.stderr.splitlines() if line.startswith(REASON)]
        if not reasons:
            raise BenchError(f"{' '.join(arguments)} exited with {UNSOLVED} and gave no reason")
        return None, reasons[0]
    if result.returncode != 0:
        message = " ".join(result.stderr.split()) or "no message"
        raise BenchError(f"{' '.join(arguments)} exited with {result.returncode} ({message})")
    return read_driver(out), None


def card(line):
    words = line.split()
    return words[0].lower() if words else ""


def read_driver(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the driver ({error.strerror})")
    heads = [index for index, line in enumerate(lines) if card(line) == ".subckt"]
    if len(heads) != 1:
        raise BenchError(f"{path}: expected one .subckt, found {len(heads)}")
    head = heads[0]
    fields = lines[head].split()
    continued = head + 1 < len(lines) and lines[head + 1].startswith("+")
    if len(fields) != 2 + len(PORTS) or tuple(field.lower() for field in fields[2:]) != PORTS or continued:
        raise BenchError(f"{path}: cannot read {lines[head].strip()!r} as .subckt NAME {' '.join(PORTS)}")
    if not any(card(line) == ".ends" for line in lines[head + 1:]):
        raise BenchError(f"{path}: .subckt {fields[1]} has no .ends")
    return fields[1]


# Decks

def out_pwl(vccd, edge_time, half):
    lead = tables.LEAD
    points = [(0.0, 0.0), (lead, 0.0), (lead + edge_time, vccd), (lead + half, vccd), (lead + half + edge_time, 0.0)]
    return " ".join(f"{tables.spice_number(moment)} {tables.spice_number(level)}" for moment, level in points)


def analysis(stop, tmax, temperature=None):
    # A second .temp card or option temp in .control overrides the header's .temp, and .options temp does not
    text = [f".options {OPTIONS}", ".control"]
    if temperature is not None:
        text.append(f"option temp = {tables.spice_number(temperature)}")
    text += [
        "set filetype=ascii",
        f"tran {tables.spice_number(TSTEP)} {tables.spice_number(stop)} 0 {tables.spice_number(tmax)}",
        "write playback.raw v(b) v(pad)",
        ".endc",
        ".end",
        "",
    ]
    return text


def pad_deck(settings, line, supply, temperature, edge_time, half=HALF, tmax=TMAX):
    text = tables.deck_head(f"playback reference at {place_of((supply, temperature))}", settings["header"],
                            tables.clamp_fix(), settings["netlist"], line, supply, settings["vccd"])
    text += ["voe_n oe_n 0 0", f"vout out 0 pwl({out_pwl(settings['vccd'], edge_time, half)})", *LOAD]
    text += [f"r{node} {node} 0 1g" for node in tables.LOADED]
    text += analysis(tables.stop_time(edge_time, half), tmax, temperature)
    return "\n".join(text)


def driver_deck(driver, name, supply, edge_time, half=HALF, tmax=TMAX):
    text = [
        f"* {name} played back into the line",
        f".include {driver}",
        f"xdrv pad vcc 0 {name}",
        f"vcc vcc 0 {tables.spice_number(supply)}",
        *LOAD,
    ]
    text += analysis(tables.stop_time(edge_time, half), tmax)
    return "\n".join(text)


# Far-end waveforms

def check_temperature(log, lines, temperature):
    found = [match.group(1) for match in map(ANALYSIS.search, lines) if match]
    if not found:
        raise BenchError(f"{log}: no analysis reports its temperature")
    for text in found:
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{log}: cannot read the analysis temperature {text!r}")
        if abs(value - temperature) > ANALYSIS_MATCH:
            raise BenchError(f"{log}: an analysis ran at {value:g} C, not at {temperature:g} C")


def read_far_end(folder, log, stop, temperature=None):
    lines = tables.log_lines(log)
    if temperature is not None:
        check_temperature(log, lines, temperature)
    path = os.path.join(folder, "playback.raw")
    vectors = tables.read_raw(path)
    for name in ("time", "v(b)"):
        if name not in vectors:
            raise BenchError(f"{path}: no {name} vector")
    times = vectors["time"]
    if len(times) < 3 or times[0] != 0 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: transient time does not rise from 0")
    if abs(times[-1] - stop) > tables.TIME_MATCH * stop:
        raise BenchError(f"{path}: transient ends at {times[-1]:g} s, not {stop:g} s")
    return times, vectors["v(b)"]


# Crossings

def edge_crossing(times, values, level, start, stop, edge):
    """First crossing of level in the edge's own direction, or None and the reason there is none."""
    moment = tables.crossing(times, values, level, start, stop)
    if moment is None:
        return None, f"never crosses {level:.4g} V"
    after = next((value for value in values[bisect.bisect_right(times, moment):] if value != level), None)
    if after is None:
        return None, f"ends on {level:.4g} V"
    upward = after > level
    if upward != (edge == "rising"):
        return None, f"crosses {level:.4g} V {'upward' if upward else 'downward'} first, at {moment:.6g} s"
    return moment, None


def edge_crossings(far_end, supply, zeros, half):
    times, values = far_end
    return {edge: {fraction: edge_crossing(times, values, fraction * supply, zeros[edge], zeros[edge] + half, edge)
                   for fraction in FRACTIONS}
            for edge in EDGES}


def pad_crossings(far_end, supply, place, zeros, half):
    found = edge_crossings(far_end, supply, zeros, half)
    for edge in EDGES:
        for _, reason in found[edge].values():
            if reason is not None:
                raise BenchError(f"the pad at {place} on its {edge} edge {reason}")
    return found


def unsolved(reason):
    crossings = dict.fromkeys(FRACTIONS, (None, f"could not be solved by pad-tables ({reason})"))
    return dict.fromkeys(EDGES, crossings)


# Comparison

def drive_mode(bias):
    """DM[2], DM[1] and DM[0] of the pad deck as a string of bits, from the nodes that bias ties the pins to."""
    bits = ""
    for pin in DM_PINS:
        node = bias.get(pin)
        if node not in DM_LEVELS:
            raise BenchError(f"the pad deck ties {pin} to {node!r}, neither 0 nor vccd, so its drive mode is unknown")
        bits += DM_LEVELS[node]
    check_mode(bits)
    return bits


def check_mode(mode):
    if mode not in MODES:
        raise BenchError(f"DM {mode} is no output mode of the pad, so the playback bound has no class for it")


def share(mode, edge):
    """Share of the pad's delay that a crossing of this edge may miss by, for a pad driven in this mode."""
    check_mode(mode)
    if edge not in EDGES:
        raise BenchError(f"no edge {edge!r}")
    return GATE_LAG_SHARE if edge == "falling" and mode in STRONG_PULLDOWN else SPEC_SHARE


def bound(delay, delay_share):
    return max(delay_share * delay, BOUND_FLOOR)


# The typ column may miss the pad on either side, the min column only late and the max column only early
ERRORS = {
    "typ": abs,
    "min": lambda error: max(0.0, -error),
    "max": lambda error: max(0.0, error),
}


def compare(edge, column, zero, pad, driver, place, mode):
    entries = []
    edge_share = share(mode, edge)
    for fraction in FRACTIONS:
        pad_moment = pad[fraction][0]
        moment, reason = driver[fraction]
        entry = {"edge": edge, "column": column, "fraction": fraction, "place": place, "pad": pad_moment - zero,
                 "share": edge_share, "bound": bound(pad_moment - zero, edge_share), "driver": None, "error": None,
                 "ratio": PENALTY, "note": None}
        if moment is None:
            entry["note"] = f"{edge} edge, {column} column against the pad at {place}: the driver {reason}"
        else:
            entry["driver"] = moment - zero
            entry["error"] = moment - pad_moment
            entry["ratio"] = ERRORS[column](entry["error"]) / entry["bound"]
        entries.append(entry)
    return entries


def worst(entries):
    chosen = None
    for entry in entries:
        if chosen is None or entry["ratio"] > chosen["ratio"]:
            chosen = entry
    if chosen is None:
        raise BenchError("no crossing to compare")
    return chosen


def figures(pads, places, drivers, chosen, zeros, mode):
    """Worst entry of each figure, and every entry for the log."""
    results, entries = {}, []
    for prefix, column in FIGURES:
        for edge in EDGES:
            found = []
            for index in chosen[column]:
                found += compare(edge, column, zeros[edge], pads[index][edge], drivers[column][edge], places[index],
                                 mode)
            results[f"{prefix}_{edge}_ratio"] = worst(found)
            entries += found
    return results, entries


def entry_line(entry):
    head = (f"playback: {entry['edge']} {entry['fraction'] * 100:g} % {entry['column']} "
            f"against the pad at {entry['place']}, pad {entry['pad'] * 1e12:.1f} ps")
    tail = (f"bound {entry['bound'] * 1e12:.1f} ps ({entry['share'] * 100:g} % or {BOUND_FLOOR * 1e12:g} ps), "
            f"ratio {entry['ratio']:.4g}")
    if entry["driver"] is None:
        return f"{head}, no driver crossing, {tail}"
    return f"{head}, driver {entry['driver'] * 1e12:.1f} ps, error {entry['error'] * 1e12:+.1f} ps, {tail}"


# Main

def read_models(envelope, corner, settings):
    path = tables.corner_model(envelope, corner)
    model = tables.read_ibis(path)
    tables.check_corner(path, model, settings["vddio"], settings["temp"])
    outer = tables.read_ibis(envelope)
    check_type(path, model)
    check_type(envelope, outer)
    if abs(outer["edge"] - model["edge"]) > tables.TIME_MATCH * model["edge"]:
        raise BenchError(f"{envelope}: OUT edge {outer['edge']:g} s differs from {model['edge']:g} s of {path}")
    return {"typ": (path, model), "min": (envelope, outer), "max": (envelope, outer)}


def run(envelope, corner, settings, command):
    # The pad deck's DM pins set the mode of the pad that the model is judged against, and so the bound's class
    mode = drive_mode(tables.BIAS)
    sources = read_models(envelope, corner, settings)
    edge_time = sources["typ"][1]["edge"]
    zeros = {edge: tables.edge_zero(edge, edge_time, HALF) for edge in EDGES}
    stop = tables.stop_time(edge_time, HALF)
    timeout = tables.TIMEOUT_BASE + tables.TIMEOUT_PER_STEP * stop / TMAX
    supplies = {column: column_supply(path, model, column) for column, (path, model) in sources.items()}
    points, chosen = pad_points((settings["vddio"], settings["temp"]),
                                {column: supplies[column] for column in ("min", "max")},
                                column_temperatures(*sources["min"]))
    line = tables.instance(settings["netlist"], tables.read_ports(settings["netlist"]))

    # Drivers
    drivers = {}
    for column, (path, _) in sources.items():
        folder = os.path.join(settings["dir"], f"playback_{column}")
        os.makedirs(folder, exist_ok=True)
        out = os.path.join(folder, "driver.sp")
        name, reason = write_driver(command, path, column, zeros["rising"], zeros["falling"], out)
        drivers[column] = {"folder": folder, "file": out, "name": name, "reason": reason}

    # Transistor runs first, as they run longest
    runs = []
    for supply, temperature in points:
        folder = os.path.join(settings["dir"], f"playback_pad_{supply:g}v_{temperature:g}c")
        remove(os.path.join(folder, "playback.raw"))
        runs.append(tables.Run("pad", folder, pad_deck(settings, line, supply, temperature, edge_time), timeout,
                               lambda log, folder=folder, temperature=temperature:
                               read_far_end(folder, log, stop, temperature), keep=("playback.raw",)))
    solved = [column for column in COLUMNS if drivers[column]["name"] is not None]
    for column in solved:
        driver = drivers[column]
        remove(os.path.join(driver["folder"], "playback.raw"))
        runs.append(tables.Run("driver", driver["folder"],
                               driver_deck(driver["file"], driver["name"], supplies[column], edge_time), timeout,
                               lambda log, folder=driver["folder"]: read_far_end(folder, log, stop)))
    outcomes = tables.run_all(runs)

    # Crossings and figures
    places = [place_of(point) for point in points]
    pads = [pad_crossings(far_end, supply, place, zeros, HALF)
            for far_end, (supply, _), place in zip(outcomes, points, places)]
    played = {}
    for column in COLUMNS:
        if column in solved:
            played[column] = edge_crossings(outcomes[len(points) + solved.index(column)], supplies[column], zeros,
                                            HALF)
        else:
            played[column] = unsolved(drivers[column]["reason"])
    results, entries = figures(pads, places, played, chosen, zeros, mode)
    return results, entries, mode, len(points), len(solved)


def main(argv, command=None):
    if len(argv) != 3 or argv[1] != "--corner-model" or argv[2].startswith("-"):
        print("usage: playback.py --corner-model ENVELOPE.ibs", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        settings = tables.environment()
        results, entries, mode, pad_runs, driver_runs = run(argv[2], os.environ.get("SIGNOFF_CORNER", ""),
                                                            settings, command or [os.path.abspath(BINARY)])
    except BenchError as error:
        print(f"playback: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        print(f"{name} = {results[name]['ratio']:.4g}")
    sys.stdout.flush()
    bounds = ", ".join(f"{edge} {share(mode, edge) * 100:g} %" for edge in EDGES)
    print(f"playback: the pad runs in DM {mode} ({MODES[mode]}), so the bound is {bounds} of the pad's delay "
          f"or {BOUND_FLOOR * 1e12:g} ps", file=sys.stderr)
    notes = []
    for entry in entries:
        print(entry_line(entry), file=sys.stderr)
        if entry["note"] and entry["note"] not in notes:
            notes.append(entry["note"])
    for note in notes:
        print(f"playback: {note}, ratio {PENALTY:g}", file=sys.stderr)
    print(f"playback: {pad_runs} transistor and {driver_runs} driver transients in "
          f"{time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
