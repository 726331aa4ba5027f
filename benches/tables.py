"""Reference check of the gpiov2 IBIS model against ngspice runs of the kit netlist."""

import bisect
import gzip
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import zlib

CELL = "sky130_fd_io__top_gpiov2"
STATES = ("off", "low", "high")
TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
KEYWORDS = {
    "pulldown": "pulldown",
    "pullup": "pullup",
    "gnd clamp": "gnd_clamp",
    "power clamp": "power_clamp",
}
TITLES = {
    "pulldown": "[Pulldown]",
    "pullup": "[Pullup]",
    "gnd_clamp": "[GND Clamp]",
    "power_clamp": "[POWER Clamp]",
}
SCALES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([TGMkmunpf]?)([A-Za-z]*)")

EDGES = ("rising", "falling")
FIXTURES = ("vssio", "vddio")
MODEL_FIXTURES = {
    "3-state": ("vssio", "vddio"),
    "i/o": ("vssio", "vddio"),
    "output": ("vssio", "vddio"),
    "open_sink": ("vddio",),
    "open_drain": ("vddio",),
    "i/o_open_sink": ("vddio",),
    "i/o_open_drain": ("vddio",),
    "open_source": ("vssio",),
    "i/o_open_source": ("vssio",),
}
WAVE_SUBPARAMETERS = ("r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max", "l_fixture", "c_fixture",
                      "r_dut", "l_dut", "c_dut")
EDGE_NOTE = re.compile(r"V-T tables start at the 50 % point of an? (\S+) ps OUT edge")

RELATIVE = 0.05
FLOOR = 0.01
GRID_STEP = 0.1
EDGE = 1e-6
VOLTAGE_MATCH = 1e-3
TEMP_MATCH = 0.5
TIME_MATCH = 1e-6
MAX_RUNS = 3
MAX_PROCESSES = 5
MAX_WAVE_ROWS = 1000
KNEES = 1
CORNER_POINTS = 40
# Subset rows at fixed table voltages, so a fault cannot move them: the drivers' working range, and the
# clamps' knees just beyond each rail (-0.6 V in every table's own convention)
WORKING_FRACTIONS = (0.25, 0.5, 0.75)
KNEE_VOLTAGE = -0.6
CORNER_NAME = re.compile(r"[a-z]+")
R_LOAD_DEFAULT = 50.0
RAMP_LOW = 0.2
RAMP_HIGH = 0.8

# Transient and small-signal runs
LEAD = 500e-12
TSTEP = 10e-12
TMAX = 400e-12
RELTOL = 1e-5
AC_FREQUENCY = 10e6
POLL_SECONDS = 0.2
TIMEOUT_BASE = 300
TIMEOUT_PER_STEP = 0.5

# Kept transistor runs
KEPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "bench-runs")
KEPT_FORMAT = "pad-tables kept run 1"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
VERSION_TIMEOUT = 60
INCLUDE = re.compile(r"""(\s*(?:\.inc\w*|\.lib)\s+)("[^"]*"|'[^']*'|\S+)(.*)""", re.IGNORECASE | re.DOTALL)


class BenchError(Exception):
    pass


# IBIS reading

def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match or match.group(3)[:1] in ("e", "E"):
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def keyword_of(line):
    end = line.find("]")
    if not line.startswith("[") or end < 0:
        return None, None
    name = " ".join(line[1:end].replace("_", " ").lower().split())
    return name, line[end + 1:].strip()


def read_ibis(path, waveforms=True):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the model ({error.strerror})")

    comment = "|"
    notes = []
    models = []
    section = None
    table = None
    for number, raw in enumerate(lines, 1):
        # The new comment character may be the current one, so this keyword is read before comments are cut
        name, argument = keyword_of(raw.strip())
        if name == "comment char":
            token = argument.split()[0] if argument else ""
            if len(token) != 6 or not token.endswith("_char"):
                raise BenchError(f"{path}:{number}: cannot read [Comment Char] {argument!r}")
            comment = token[0]
            continue
        line = raw.split(comment, 1)[0].strip()
        if not line:
            continue

        name, argument = keyword_of(line)
        if name is not None:
            section, table = name, None
            if name == "end":
                break
            if name == "notes":
                notes.append(argument)
            elif name == "model":
                models.append({"name": argument, "tables": {}, "columns": {}, "waves": [], "line": number})
            elif models and name in KEYWORDS:
                table = KEYWORDS[name]
                if table in models[-1]["tables"]:
                    raise BenchError(f"{path}:{number}: second {TITLES[table]} in model {models[-1]['name']}")
                models[-1]["tables"][table] = []
                models[-1]["columns"][table] = []
            elif models and name in ("voltage range", "temperature range"):
                typ, low, high = read_range(path, number, name, argument)
                models[-1].update({name: typ, f"{name} min": low, f"{name} max": high})
            elif models and name == "ramp":
                if "ramp" in models[-1]:
                    raise BenchError(f"{path}:{number}: second [Ramp] in model {models[-1]['name']}")
                models[-1]["ramp"] = {"line": number}
            elif models and name in ("rising waveform", "falling waveform"):
                edge = name.split()[0]
                models[-1]["waves"].append({"edge": edge, "line": number, "rows": [], "columns": []})
            continue

        if section == "notes":
            notes.append(line)
        elif table is not None:
            row = read_columns(path, number, line)
            models[-1]["tables"][table].append((row[0], row[1][0]))
            models[-1]["columns"][table].append(row)
        elif models and section == "model":
            read_model_line(path, number, line, models[-1])
        elif models and section == "ramp":
            read_ramp_line(path, number, line, models[-1]["ramp"])
        elif models and section in ("rising waveform", "falling waveform"):
            read_wave_line(path, number, line, models[-1]["waves"][-1])

    if len(models) != 1:
        raise BenchError(f"{path}: expected exactly one [Model], found {len(models)}")
    model = models[0]
    for table in TABLES:
        if table not in model["tables"]:
            raise BenchError(f"{path}: model {model['name']} has no {TITLES[table]} table")
        if not model["tables"][table]:
            raise BenchError(f"{path}: {TITLES[table]} of model {model['name']} has no rows")
    for name in ("voltage range", "temperature range"):
        if name not in model:
            raise BenchError(f"{path}: model {model['name']} has no [{name.title()}]")

    if "model_type" not in model:
        raise BenchError(f"{path}:{model['line']}: model {model['name']} has no Model_type")
    if not waveforms:
        return model

    if "c_comp" not in model:
        raise BenchError(f"{path}:{model['line']}: model {model['name']} has no C_comp")
    check_ramp(path, model)
    for wave in model["waves"]:
        check_wave(path, wave)
    model["edge"] = edge_of_notes(path, " ".join(notes))
    model["half"] = half_window(path, model)
    return model


def subparameter(path, number, line):
    match = re.fullmatch(r"([A-Za-z][\w/]*)\s*=?\s*(.*)", line)
    if not match or not match.group(2):
        raise BenchError(f"{path}:{number}: cannot read {line!r}")
    return match.group(1).lower(), match.group(2).split()


def read_values(path, number, name, fields, typ_only=False):
    """Typ, min and max of a subparameter, None where min or max is NA or not given."""
    try:
        value = parse_number(fields[0])
        if typ_only and len(fields) != 1 or len(fields) not in (1, 3):
            raise ValueError(f"expected {'one value' if typ_only else 'typ, min and max'}")
        extremes = [None if extra.upper() == "NA" else parse_number(extra) for extra in fields[1:]]
    except ValueError as error:
        raise BenchError(f"{path}:{number}: {name}: {error} in {' '.join(fields)!r}")
    return (value, *(extremes or [None, None]))


def read_value(path, number, name, fields, typ_only=False):
    return read_values(path, number, name, fields, typ_only)[0]


def read_model_line(path, number, line, model):
    name, fields = subparameter(path, number, line)
    if name == "model_type":
        model["model_type"] = fields[0]
    elif name == "c_comp":
        model["c_comp columns"] = read_values(path, number, "C_comp", fields)
        model["c_comp"] = model["c_comp columns"][0]


def read_rate(path, number, name, text):
    parts = text.split("/")
    try:
        if len(parts) != 2:
            raise ValueError(f"not a dV/dt: {text!r}")
        dv, dt = parse_number(parts[0]), parse_number(parts[1])
    except ValueError as error:
        raise BenchError(f"{path}:{number}: {name}: {error}")
    if not dt > 0:
        raise BenchError(f"{path}:{number}: {name} has a time of {dt:g} s")
    return dv / dt


def read_ramp_line(path, number, line, ramp):
    name, fields = subparameter(path, number, line)
    if name in ("dv/dt_r", "dv/dt_f"):
        if len(fields) not in (1, 3):
            raise BenchError(f"{path}:{number}: expected typ, min and max in {line!r}")
        rates = [None if field.upper() == "NA" and index else read_rate(path, number, name, field)
                 for index, field in enumerate(fields)]
        edge = "rising" if name.endswith("r") else "falling"
        ramp[edge] = rates[0]
        ramp[f"{edge} columns"] = tuple(rates) if len(rates) == 3 else (rates[0], None, None)
    elif name == "r_load":
        ramp["r_load"] = read_value(path, number, "R_load", fields, typ_only=True)
    else:
        raise BenchError(f"{path}:{number}: unknown [Ramp] entry {line!r}")


def read_wave_line(path, number, line, wave):
    first = line.split()[0]
    try:
        parse_number(first)
    except ValueError:
        name, fields = subparameter(path, number, line)
        if name not in WAVE_SUBPARAMETERS:
            raise BenchError(f"{path}:{number}: unknown waveform entry {line!r}")
        wave[name] = read_value(path, number, name, fields, typ_only=True)
        return
    if len(wave["rows"]) == MAX_WAVE_ROWS:
        raise BenchError(f"{path}:{wave['line']}: [{wave['edge'].title()} Waveform] has over {MAX_WAVE_ROWS} rows")
    row = read_columns(path, number, line, "time")
    wave["rows"].append((row[0], row[1][0]))
    wave["columns"].append(row)


def check_ramp(path, model):
    ramp = model.get("ramp")
    if ramp is None:
        raise BenchError(f"{path}: model {model['name']} has no [Ramp]")
    for edge, name in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
        if edge not in ramp:
            raise BenchError(f"{path}:{ramp['line']}: [Ramp] has no {name}")
    ramp.setdefault("r_load", R_LOAD_DEFAULT)


def check_wave(path, wave):
    title = f"{path}:{wave['line']}: [{wave['edge'].title()} Waveform]"
    for name in ("r_fixture", "v_fixture"):
        if name not in wave:
            raise BenchError(f"{title} has no {name.capitalize()}")
    if not wave["r_fixture"] > 0:
        raise BenchError(f"{title} has R_fixture {wave['r_fixture']:g} ohm")
    for name in ("l_fixture", "c_fixture"):
        if wave.get(name, 0.0) != 0:
            raise BenchError(f"{title} has {name.capitalize()} {wave[name]:g}, and the bench has no such fixture")
    times = [time for time, _ in wave["rows"]]
    if not times:
        raise BenchError(f"{title} has no rows")
    if times[0] < 0:
        raise BenchError(f"{title} starts at {times[0]:g} s, before the input's 50 % point")
    for earlier, later in zip(times, times[1:]):
        if later <= earlier:
            raise BenchError(f"{title} time {later:g} s does not follow {earlier:g} s")


def edge_of_notes(path, notes):
    match = EDGE_NOTE.search(" ".join(notes.split()))
    if not match:
        raise BenchError(f"{path}: [Notes] do not give the OUT edge of the V-T tables")
    try:
        edge = parse_number(match.group(1)) * 1e-12
    except ValueError as error:
        raise BenchError(f"{path}: [Notes] OUT edge: {error}")
    if not edge > 0:
        raise BenchError(f"{path}: [Notes] give an OUT edge of {edge:g} s")
    return edge


def half_window(path, model):
    if not model["waves"]:
        raise BenchError(f"{path}: model {model['name']} has no V-T tables")
    ends = [wave["rows"][-1][0] for wave in model["waves"]]
    half = ends[0]
    for wave, end in zip(model["waves"], ends):
        if abs(end - half) > TIME_MATCH * half:
            raise BenchError(f"{path}:{wave['line']}: V-T table ends at {end:g} s, another at {half:g} s")
    if not half > model["edge"]:
        raise BenchError(f"{path}: V-T tables end at {half:g} s, within the {model['edge']:g} s OUT edge")
    return half


def read_range(path, number, name, argument):
    fields = argument.split()
    try:
        if len(fields) not in (1, 3):
            raise ValueError("expected typ, min and max")
        typ = parse_number(fields[0])
        extremes = [None if field.upper() == "NA" else parse_number(field) for field in fields[1:]] or [None, None]
    except ValueError as error:
        raise BenchError(f"{path}:{number}: [{name.title()}]: {error} in {argument!r}")
    return typ, *extremes


def read_columns(path, number, line, axis="voltage"):
    """A table row as (axis value, (typ, min, max), text), None where min or max is NA."""
    fields = line.split()
    if len(fields) != 4:
        raise BenchError(f"{path}:{number}: expected {axis}, typ, min and max in {line!r}")
    try:
        value = parse_number(fields[0])
        columns = (parse_number(fields[1]),
                   *(None if extra.upper() == "NA" else parse_number(extra) for extra in fields[2:]))
    except ValueError as error:
        raise BenchError(f"{path}:{number}: {error} in {line!r}")
    return value, columns, line


def check_corner(path, model, vddio, temp):
    if abs(model["voltage range"] - vddio) > VOLTAGE_MATCH:
        raise BenchError(f"{path}: [Voltage Range] typ {model['voltage range']:g} V is not VDDIO {vddio:g} V")
    if abs(model["temperature range"] - temp) > TEMP_MATCH:
        raise BenchError(f"{path}: [Temperature Range] typ {model['temperature range']:g} C is not {temp:g} C")


def top_supply(path, model):
    supplies = [model[f"voltage range{column}"] for column in ("", " min", " max")]
    top = max(supply for supply in supplies if supply is not None)
    if not top > 0:
        raise BenchError(f"{path}: [Voltage Range] has no positive supply")
    return top


def spans(top, typ):
    return {
        "pulldown": (-top, 2 * top),
        "pullup": (-top, 2 * top),
        "gnd_clamp": (-top, top),
        "power_clamp": (-top, 0.0),
    }


def check_spans(path, tables, top, typ):
    for table, (low, high) in spans(top, typ).items():
        for voltage, _ in tables[table]:
            if voltage < low - EDGE or voltage > high + EDGE:
                raise BenchError(
                    f"{path}: {TITLES[table]} row at {voltage:g} V lies outside {low:g} V to {high:g} V")


# Waveform fixtures

def fixture_voltage(fixture, vddio):
    return 0.0 if fixture == "vssio" else vddio


def model_fixtures(path, model):
    fixtures = MODEL_FIXTURES.get(model["model_type"].lower())
    if fixtures is None:
        raise BenchError(f"{path}: Model_type {model['model_type']} has no waveform fixtures")
    return fixtures


def fixture_tables(path, model, vddio):
    fixtures = model_fixtures(path, model)
    found = {}
    for wave in model["waves"]:
        title = f"{path}:{wave['line']}: [{wave['edge'].title()} Waveform]"
        matches = [fixture for fixture in fixtures
                   if abs(wave["v_fixture"] - fixture_voltage(fixture, vddio)) <= VOLTAGE_MATCH]
        if not matches:
            raise BenchError(f"{title} has V_fixture {wave['v_fixture']:g} V, "
                             f"not that of a {model['model_type']} fixture")
        if (wave["edge"], matches[0]) in found:
            raise BenchError(f"{title} repeats the fixture to {matches[0].upper()}")
        found[(wave["edge"], matches[0])] = wave

    for fixture in fixtures:
        for edge in EDGES:
            if (edge, fixture) not in found:
                raise BenchError(f"{path}: model {model['name']} has no [{edge.title()} Waveform] "
                                 f"with V_fixture = {fixture_voltage(fixture, vddio):g}")
        rising, falling = found[("rising", fixture)], found[("falling", fixture)]
        if rising["r_fixture"] != falling["r_fixture"]:
            raise BenchError(f"{path}:{falling['line']}: R_fixture {falling['r_fixture']:g} ohm differs from "
                             f"{rising['r_fixture']:g} ohm of the rising table into the same fixture")
    return found


def ramp_fixture(fixtures, edge):
    # An open-drain or open-source pad has one fixture, and both of its ramps come from it
    preferred = "vssio" if edge == "rising" else "vddio"
    return preferred if preferred in fixtures else fixtures[0]


def check_ramp_load(path, model, found):
    fixtures = model_fixtures(path, model)
    for edge in EDGES:
        wave = found[(edge, ramp_fixture(fixtures, edge))]
        if abs(model["ramp"]["r_load"] - wave["r_fixture"]) > 1e-9 * wave["r_fixture"]:
            raise BenchError(f"{path}:{model['ramp']['line']}: [Ramp] R_load {model['ramp']['r_load']:g} ohm is not "
                             f"the {wave['r_fixture']:g} ohm R_fixture of its {edge} edge")


# Pad voltages and conventions

def key(voltage):
    return round(voltage, 9) + 0.0


def pad_of(table, voltage, vddio):
    if table in ("pullup", "power_clamp"):
        return key(vddio - voltage)
    return key(voltage)


def pin_current(source_current):
    return -source_current


def grid(vddio):
    count = int(math.floor(vddio / GRID_STEP + 1e-9)) + 1
    pads = [key(i * GRID_STEP) for i in range(count)]
    if pads[-1] < key(vddio):
        pads.append(key(vddio))
    return pads


def full_scale_pads(table, rows, vddio, whole=None):
    pads = {pad_of(table, voltage, vddio) for voltage, _ in rows}
    inside = sorted(pad for pad in pads if -EDGE <= pad <= vddio + EDGE)

    # Rows of the working range, or a 0.1 V grid where the table is sparser there
    if whole is None:
        fine = grid(vddio)
        return inside if len(inside) >= len(fine) else fine

    # Beyond tt, rows is a subset of the whole table, and only those pads of the full scale that are the
    # subset's own or 0, VDDIO / 2 and VDDIO are kept. This full scale can only be smaller than the full one,
    # so the bound is never looser.
    full = full_scale_pads(table, whole, vddio)
    kept = sorted(set(full) & (set(inside) | {key(0.0), key(vddio / 2), key(vddio)}))
    if not kept:
        raise BenchError(f"{TITLES[table]}: no full-scale pad of the whole table is among the compared rows")
    return kept


def clamp_pad(pad, vddio):
    # Above VDDIO the power clamp table carries the off current less its value at VDDIO, so the ground
    # clamp holds its value at VDDIO there
    return min(pad, key(vddio))


def points_needed(tables, vddio, whole=None):
    points = set()
    for table, rows in tables.items():
        for voltage, _ in rows:
            pad = pad_of(table, voltage, vddio)
            if table == "gnd_clamp":
                pad = clamp_pad(pad, vddio)
            points.add(("off", pad))
            if table == "pulldown":
                points.add(("low", pad))
            if table == "pullup":
                points.add(("high", pad))
        if table == "pulldown":
            for pad in full_scale_pads(table, rows, vddio, whole and whole[table]):
                points.update({("off", pad), ("low", pad)})
        if table == "pullup":
            for pad in full_scale_pads(table, rows, vddio, whole and whole[table]):
                points.update({("off", pad), ("high", pad)})
    points.update({("off", key(-1.0)), ("off", key(vddio)), ("off", key(vddio + 1.0))})
    return points


class Reference:
    def __init__(self, currents, vddio, whole=None):
        self.currents = currents
        self.vddio = vddio
        self.whole = whole

    def pin(self, state, pad):
        point = (state, key(pad))
        if point not in self.currents:
            raise BenchError(f"no simulated current in the {state} state at pad {pad:g} V")
        return self.currents[point]

    def value(self, table, voltage):
        pad = pad_of(table, voltage, self.vddio)
        if table == "pulldown":
            return self.pin("low", pad) - self.pin("off", pad)
        if table == "pullup":
            return self.pin("high", pad) - self.pin("off", pad)
        if table == "gnd_clamp":
            return self.pin("off", clamp_pad(pad, self.vddio))
        return self.pin("off", pad) - self.pin("off", self.vddio)

    def full_scale(self, table, rows):
        # Drive tables take their full scale from pad 0 to VDDIO only. The reverse current at -VDDIO is
        # several times the saturation current and would loosen the 1 % floor too far.
        if table == "gnd_clamp":
            return abs(self.pin("off", -1.0))
        if table == "power_clamp":
            return abs(self.pin("off", self.vddio + 1.0) - self.pin("off", self.vddio))
        drive = "low" if table == "pulldown" else "high"
        pads = full_scale_pads(table, rows, self.vddio, self.whole and self.whole[table])
        return max(abs(self.pin(drive, pad) - self.pin("off", pad)) for pad in pads)


# Rows compared beyond tt

def reduced_corner(corner):
    return bool(corner) and corner != "tt"


def bends(table, rows):
    bent = []
    for index in range(1, len(rows) - 1):
        (v0, i0), (v1, i1), (v2, i2) = rows[index - 1:index + 2]
        if not v0 < v1 < v2:
            raise BenchError(f"{TITLES[table]}: rows at {v0:g}, {v1:g} and {v2:g} V do not rise in voltage")
        bent.append((abs((i2 - i1) / (v2 - v1) - (i1 - i0) / (v1 - v0)), index))
    return bent


def knees(table, rows, count):
    ranked = sorted(bends(table, rows), key=lambda bend: (-bend[0], bend[1]))
    return sorted(index for _, index in ranked[:count])


def fixed(table, rows, vddio):
    targets = [KNEE_VOLTAGE]
    if table in ("pulldown", "pullup"):
        targets += [fraction * vddio for fraction in WORKING_FRACTIONS]
    low, high = rows[0][0], rows[-1][0]
    return {min(range(len(rows)), key=lambda index: (abs(rows[index][0] - target), index))
            for target in targets if low <= target <= high}


def spread(rows, indices, count):
    # Rows crowd around the bends, so the picks are spread evenly in voltage rather than by row
    low, high = rows[0][0], rows[-1][0]
    chosen = []
    for step in range(count):
        target = low + (step + 1) * (high - low) / (count + 1)
        free = [index for index in indices if index not in chosen]
        chosen.append(min(free, key=lambda index: (abs(rows[index][0] - target), index)))
    return chosen


def subset(tables, vddio, limit=CORNER_POINTS):
    ordered = {table: sorted(rows) for table, rows in tables.items()}
    kept, rest = {}, {}
    for table, rows in ordered.items():
        kept[table] = {0, len(rows) - 1} | set(knees(table, rows, KNEES)) | fixed(table, rows, vddio)
        rest[table] = [index for index in range(len(rows)) if index not in kept[table]]

    def choose(counts):
        return {table: [rows[index] for index in sorted(kept[table] | set(spread(rows, rest[table], counts[table])))]
                for table, rows in ordered.items()}

    # Evenly spaced rows are added one table at a time while the whole run stays within the limit
    counts = dict.fromkeys(ordered, 0)
    needed = len(points_needed(choose(counts), vddio, tables))
    if needed > limit:
        raise BenchError(f"end, knee and fixed rows alone need {needed} operating points, over the {limit} allowed")
    growing = [table for table in ordered if rest[table]]
    while growing:
        for table in list(growing):
            trial = dict(counts, **{table: counts[table] + 1})
            if len(points_needed(choose(trial), vddio, tables)) > limit:
                growing.remove(table)
                continue
            counts = trial
            if counts[table] == len(rest[table]):
                growing.remove(table)
    return choose(counts)


# Comparison

def ratio(model, reference, full_scale):
    bound = max(RELATIVE * abs(reference), FLOOR * full_scale)
    return abs(model - reference) / bound


def worst(table, rows, reference):
    full_scale = reference.full_scale(table, rows)
    if not math.isfinite(full_scale) or full_scale <= 0:
        raise BenchError(f"{TITLES[table]}: full scale {full_scale:g} A is not a positive current")
    worst_ratio, worst_voltage = -1.0, None
    for voltage, current in rows:
        value = ratio(current, reference.value(table, voltage), full_scale)
        if value > worst_ratio:
            worst_ratio, worst_voltage = value, voltage
    return worst_ratio, worst_voltage


# Transients

class Transient:
    def __init__(self, time, pad, high):
        self.time = time
        self.pad = pad
        self.high = high
        self.low = pad[0]

    @property
    def swing(self):
        return self.high - self.low

    def at(self, moment):
        return interpolate(self.time, self.pad, moment)


def linear(xs, ys, x):
    """Straight line between the points either side of x, held at the end values beyond them."""
    upper = bisect.bisect_left(xs, x)
    if upper == 0:
        return ys[0]
    if upper == len(xs):
        return ys[-1]
    x0, x1 = xs[upper - 1], xs[upper]
    return ys[upper - 1] + (ys[upper] - ys[upper - 1]) * (x - x0) / (x1 - x0)


def interpolate(times, values, moment):
    slack = TIME_MATCH * TMAX
    if moment < times[0] - slack or moment > times[-1] + slack:
        raise BenchError(f"no transient point near {moment:g} s, the run spans {times[0]:g} to {times[-1]:g} s")
    return linear(times, values, moment)


def edge_zero(edge, edge_time, half):
    zero = LEAD + edge_time / 2
    return zero if edge == "rising" else zero + half


def stop_time(edge_time, half):
    return LEAD + edge_time / 2 + 2 * half


def wave_worst(rows, transient, zero, v_fixture=0.0):
    # A point's 5 % is taken of its voltage across the fixture, so a table into VDDIO is held as
    # tightly as one into VSSIO
    swing = abs(transient.swing)
    worst_ratio, worst_time = -1.0, None
    for moment, voltage in rows:
        value = ratio(voltage - v_fixture, transient.at(zero + moment) - v_fixture, swing)
        if value > worst_ratio:
            worst_ratio, worst_time = value, moment
    return worst_ratio, worst_time


def crossing(times, values, level, start, stop):
    previous = None
    for moment, value in zip(times, values):
        if moment < start:
            continue
        if moment > stop:
            break
        if value == level:
            return moment
        if previous is not None and (previous[1] - level) * (value - level) < 0:
            t0, v0 = previous
            return t0 + (moment - t0) * (level - v0) / (value - v0)
        previous = moment, value
    return None


def ramp_times(transient, edge, start, stop):
    low, high = (transient.low, transient.high) if edge == "rising" else (transient.high, transient.low)
    times = []
    for fraction in (RAMP_LOW, RAMP_HIGH):
        level = low + fraction * (high - low)
        moment = crossing(transient.time, transient.pad, level, start, stop)
        if moment is None:
            raise BenchError(f"the {edge} edge never crosses {fraction * 100:.0f} % of its swing ({level:.4g} V)")
        times.append(moment)
    if not times[1] > times[0]:
        raise BenchError(f"the {edge} edge reaches {RAMP_HIGH * 100:.0f} % at {times[1]:g} s, "
                         f"not after {RAMP_LOW * 100:.0f} % at {times[0]:g} s")
    return times


def ramp_rate(transient, edge, edge_time, half):
    zero = edge_zero(edge, edge_time, half)
    low_time, high_time = ramp_times(transient, edge, zero, zero + half)
    return (RAMP_HIGH - RAMP_LOW) * abs(transient.swing) / (high_time - low_time)


def relative_ratio(model, reference):
    return abs(model - reference) / (RELATIVE * abs(reference))


# Netlist ports

BIAS = {
    "VDDIO": "vddio", "VDDIO_Q": "vddio", "VDDA": "vddio", "VSWITCH": "vddio",
    "VCCD": "vccd", "VCCHIB": "vccd",
    "VSSIO": "0", "VSSIO_Q": "0", "VSSD": "0", "VSSA": "0",
    "ENABLE_H": "vddio", "HLD_H_N": "vddio", "ENABLE_INP_H": "vddio",
    "ENABLE_VDDA_H": "0", "ENABLE_VSWITCH_H": "0", "ANALOG_EN": "0", "ANALOG_POL": "0",
    "ANALOG_SEL": "0", "HLD_OVR": "0",
    "ENABLE_VDDIO": "vccd", "INP_DIS": "vccd",
    "IB_MODE_SEL": "0", "VTRIP_SEL": "0",
    "DM[2]": "vccd", "DM[1]": "vccd", "DM[0]": "0", "SLOW": "0",
    "OE_N": "oe_n", "OUT": "out", "PAD": "pad",
    "PAD_A_NOESD_H": "pad_a_noesd_h", "PAD_A_ESD_0_H": "pad_a_esd_0_h", "PAD_A_ESD_1_H": "pad_a_esd_1_h",
    "IN": "in", "IN_H": "in_h", "TIE_HI_ESD": "tie_hi_esd", "TIE_LO_ESD": "tie_lo_esd",
    "AMUXBUS_A": "amuxbus_a", "AMUXBUS_B": "amuxbus_b",
}
LOADED = ("in", "in_h", "tie_hi_esd", "tie_lo_esd", "amuxbus_a", "amuxbus_b")


def read_ports(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the netlist ({error.strerror})")
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == CELL:
            ports = fields[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return ports
    raise BenchError(f"{path}: no .subckt {CELL}")


def instance(path, ports):
    unknown = [port for port in ports if port.upper() not in BIAS]
    missing = sorted(set(BIAS) - {port.upper() for port in ports})
    if unknown or missing:
        raise BenchError(f"{path}: ports of {CELL} differ from the bias table "
                         f"(unknown {' '.join(unknown) or 'none'}, missing {' '.join(missing) or 'none'})")
    nodes = " ".join(BIAS[port.upper()] for port in ports)
    return f"xpad {nodes} {CELL}"


# Decks and runs

def spice_number(value):
    return f"{value:.10g}"


def deck_head(title, header, fix, netlist, line, vddio, vccd):
    return [
        f"* {CELL} {title}",
        f".include {header}",
        f".include {fix}",
        f".include {netlist}",
        line,
        f"vddio vddio 0 {spice_number(vddio)}",
        f"vccd vccd 0 {spice_number(vccd)}",
    ]


def deck(header, fix, netlist, line, vddio, vccd, jobs):
    text = deck_head("I-V reference", header, fix, netlist, line, vddio, vccd) + [
        "voe_n oe_n 0 0",
        "vout out 0 0",
        "vpad pad 0 0",
    ]
    text += [f"r{node} {node} 0 1g" for node in LOADED]

    # A failed op must leave no current behind, so every plot is destroyed before the next point
    levels = {"off": (vccd, 0.0), "low": (0.0, 0.0), "high": (0.0, vccd)}
    text += [".control", "set numdgt=12"]
    state = None
    for job_state, pad in jobs:
        if job_state != state:
            state = job_state
            oe_n, out = levels[state]
            text += [f"alter voe_n dc = {spice_number(oe_n)}", f"alter vout dc = {spice_number(out)}"]
        text += [
            "destroy all",
            f"alter vpad dc = {spice_number(pad)}",
            "op",
            "let source = i(vpad)",
            f"echo tables_point {state} {spice_number(pad)}",
            "print source",
        ]
    text += [".endc", ".end", ""]
    return "\n".join(text)


def read_log(path, jobs):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the ngspice log ({error.strerror})")
    values = {}
    point = None
    for line in lines:
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"{path}: ngspice reports {line.strip()!r}")
        fields = line.split()
        if fields[:1] == ["tables_point"]:
            if len(fields) != 3 or fields[1] not in STATES:
                raise BenchError(f"{path}: cannot read {line.strip()!r}")
            try:
                point = (fields[1], key(float(fields[2])))
            except ValueError:
                raise BenchError(f"{path}: cannot read {line.strip()!r}")
            continue
        match = re.fullmatch(r"\s*source\s*=\s*(\S+)\s*", line)
        if match and point is not None:
            try:
                value = float(match.group(1))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"{path}: current {match.group(1)!r} at {point[0]} {point[1]:g} V")
            values[point] = pin_current(value)
            point = None
    missing = [job for job in jobs if job not in values]
    if missing:
        state, pad = missing[0]
        raise BenchError(f"{path}: no current for {len(missing)} points, first {state} at pad {pad:g} V")
    return values


def split(jobs, count):
    size, extra = divmod(len(jobs), count)
    parts, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        parts.append(jobs[start:end])
        start = end
    return [part for part in parts if part]


def wave_deck(header, fix, netlist, line, vddio, vccd, r_fixture, v_fixture, edge_time, half):
    rise_end = LEAD + edge_time
    fall_start = LEAD + half
    points = [(0.0, 0.0), (LEAD, 0.0), (rise_end, vccd), (fall_start, vccd), (fall_start + edge_time, 0.0)]
    pwl = " ".join(f"{spice_number(moment)} {spice_number(level)}" for moment, level in points)
    text = deck_head("V-T reference", header, fix, netlist, line, vddio, vccd) + [
        "voe_n oe_n 0 0",
        f"vout out out_high dc 0 pwl({pwl})",
        "vout_high out_high 0 0",
        f"rfixture pad fixture {spice_number(r_fixture)}",
        f"vfixture fixture 0 {spice_number(v_fixture)}",
    ]
    text += [f"r{node} {node} 0 1g" for node in LOADED]
    text += [f".options reltol={spice_number(RELTOL)}"]

    # OUT high for the settled level, through a series source so that the PWL stays as written
    text += [
        ".control",
        "set numdgt=12",
        "set filetype=ascii",
        f"alter vout_high dc = {spice_number(vccd)}",
        "op",
        "let pad_high = v(pad)",
        "print pad_high",
        "destroy all",
        "alter vout_high dc = 0",
        f"tran {spice_number(TSTEP)} {spice_number(stop_time(edge_time, half))} 0 {spice_number(TMAX)}",
        "write wave.raw v(pad)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text)


def ac_deck(header, fix, netlist, line, vddio, vccd):
    frequency = spice_number(AC_FREQUENCY)
    text = deck_head("C_comp reference", header, fix, netlist, line, vddio, vccd) + [
        f"voe_n oe_n 0 {spice_number(vccd)}",
        "vout out 0 0",
        f"vpad pad 0 dc {spice_number(vddio / 2)} ac 1",
    ]
    text += [f"r{node} {node} 0 1g" for node in LOADED]
    text += [
        ".control",
        "set numdgt=12",
        f"ac lin 1 {frequency} {frequency}",
        f"let c_pad = -imag(i(vpad)) / (2 * pi * {frequency})",
        "print c_pad",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text)


def log_lines(path):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the ngspice log ({error.strerror})")
    for line in lines:
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"{path}: ngspice reports {line.strip()!r}")
    return lines


def read_printed(path, name):
    values = []
    for line in log_lines(path):
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        if match:
            values.append(match.group(1))
    if len(values) != 1:
        raise BenchError(f"{path}: expected one {name} value, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} is {values[0]!r}")
    return value


def read_raw(path):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the ngspice vectors ({error.strerror})")
    header = {}
    names = []
    for index, line in enumerate(lines):
        if line.strip() == "Values:":
            break
        if line.strip() == "Variables:":
            continue
        label, colon, value = line.partition(":")
        if colon and not line.startswith(("\t", " ")):
            header[label.strip().lower()] = value.strip()
        elif len(line.split()) >= 2:
            names.append(line.split()[1].lower())
    else:
        raise BenchError(f"{path}: no Values: section")

    try:
        count = int(header["no. points"])
        width = int(header["no. variables"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: cannot read the point and variable counts")
    if header.get("flags", "").lower() != "real" or len(names) != width:
        raise BenchError(f"{path}: expected {width} real vectors, found {' '.join(names) or 'none'}")
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != count * (width + 1):
        raise BenchError(f"{path}: expected {count} points of {width} vectors, found {len(tokens)} numbers")
    vectors = {name: [] for name in names}
    for point in range(count):
        row = tokens[point * (width + 1):(point + 1) * (width + 1)]
        try:
            values = [float(token) for token in row]
        except ValueError:
            raise BenchError(f"{path}: point {row[0]} is not a number")
        if int(values[0]) != point or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: cannot read point {point} ({' '.join(row)})")
        for name, value in zip(names, values[1:]):
            vectors[name].append(value)
    return vectors


def read_transient(folder, log, stop):
    high = read_printed(log, "pad_high")
    vectors = read_raw(os.path.join(folder, "wave.raw"))
    if "time" not in vectors or "v(pad)" not in vectors:
        raise BenchError(f"{folder}: wave.raw lacks time or v(pad)")
    times, pad = vectors["time"], vectors["v(pad)"]
    if len(times) < 3 or times[0] != 0 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{folder}: transient time does not rise from 0")
    if abs(times[-1] - stop) > TIME_MATCH * stop:
        raise BenchError(f"{folder}: transient ends at {times[-1]:g} s, not {stop:g} s")
    return Transient(times, pad, high)


def read_capacitance(log):
    value = read_printed(log, "c_pad")
    if not value > 0:
        raise BenchError(f"{log}: small-signal capacitance {value:g} F is not positive")
    return value


class Run:
    """One ngspice deck. A run with keep (the files it writes beside its log) is a transistor reference run,
    kept under KEPT once it has been read."""

    def __init__(self, name, folder, text, timeout, read, keep=None):
        self.name = name
        self.folder = folder
        self.text = text
        self.timeout = timeout
        self.read = read
        self.keep = keep
        self.log = os.path.join(folder, f"{name}.log")

    @property
    def outputs(self):
        return [os.path.basename(self.log), *(self.keep or ())]

    def start(self, ngspice):
        os.makedirs(self.folder, exist_ok=True)
        for name in self.keep or ():
            remove_output(os.path.join(self.folder, name))
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(os.path.join(self.folder, f"{self.name}.spice"), "w") as handle:
            handle.write(self.text)
        with open(self.log, "w") as output:
            return subprocess.Popen([ngspice, "-b", f"{self.name}.spice"], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def remove_output(path):
    try:
        os.remove(path)
    except FileNotFoundError:
        pass
    except OSError as error:
        raise BenchError(f"{path}: cannot remove the output of an earlier run ({error.strerror})")


def clamp_fix():
    return os.path.join(os.path.dirname(os.path.abspath(__file__)), "clamp_fix.spice")


def iv_runs(settings, line, points):
    order = {state: index for index, state in enumerate(STATES)}
    jobs = sorted(points, key=lambda point: (order[point[0]], point[1]))
    runs = []
    for index, part in enumerate(split(jobs, MAX_RUNS), 1):
        text = deck(settings["header"], clamp_fix(), settings["netlist"], line,
                    settings["vddio"], settings["vccd"], part)
        runs.append(Run("iv", os.path.join(settings["dir"], f"run{index}"), text, 60 + 5 * len(part),
                        lambda log, part=part: read_log(log, part), keep=()))
    return runs


def wave_runs(settings, line, found, fixtures, edge_time, half):
    stop = stop_time(edge_time, half)
    runs = []
    for fixture in fixtures:
        folder = os.path.join(settings["dir"], f"wave_{fixture}")
        text = wave_deck(settings["header"], clamp_fix(), settings["netlist"], line, settings["vddio"],
                         settings["vccd"], found[("rising", fixture)]["r_fixture"],
                         fixture_voltage(fixture, settings["vddio"]), edge_time, half)
        runs.append(Run("wave", folder, text, TIMEOUT_BASE + TIMEOUT_PER_STEP * stop / TMAX,
                        lambda log, folder=folder: read_transient(folder, log, stop), keep=("wave.raw",)))
    return runs


def ac_run(settings, line):
    text = ac_deck(settings["header"], clamp_fix(), settings["netlist"], line, settings["vddio"], settings["vccd"])
    return Run("ac", os.path.join(settings["dir"], "c_comp"), text, TIMEOUT_BASE, read_capacitance, keep=())


# Kept runs

def ngspice_version(ngspice):
    try:
        result = subprocess.run([ngspice, "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                errors="replace", timeout=VERSION_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"cannot ask {ngspice} for its version ({error})")
    banner = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if result.returncode != 0 or not any("ngspice-" in line for line in banner):
        raise BenchError(f"{ngspice} -v gives no version line")
    return "\n".join(banner)


class Kept:
    """Transistor runs kept under folder, one gzipped JSON file each, named by the hash of what they simulated.

    Every path that a deck or an included file names is replaced by the SHA-256 of that file's own keyed text,
    so a copy of the project and its kit at another path finds the same entries, and a change of one byte in
    any file that ngspice reads gives a new key."""

    def __init__(self, folder, version):
        self.folder = folder
        self.version = version
        self.digests = {}

    def file_digest(self, path, open_files=()):
        real = os.path.realpath(path)
        if real in self.digests:
            return self.digests[real]
        try:
            with open(path, "rb") as handle:
                data = handle.read()
        except OSError as error:
            raise BenchError(f"{path}: cannot read an included file ({error.strerror})")

        # An include loop is cut at the file that opens it again, which is then keyed by its bytes alone
        if real in open_files:
            return "loop " + hashlib.sha256(data).hexdigest()
        keyed = self.keyed_text(data.decode("latin-1"), os.path.dirname(path), (*open_files, real))
        self.digests[real] = hashlib.sha256(keyed.encode("latin-1")).hexdigest()
        return self.digests[real]

    def keyed_text(self, text, folder, open_files=(), run_folder=None):
        lines = []
        for line in text.splitlines(keepends=True):
            match = INCLUDE.fullmatch(line)
            # .lib NAME opens a section and names no file, .lib FILE SECTION reads one
            if match and (match.group(1).strip().lower() != ".lib" or match.group(3).strip()):
                written = match.group(2).strip("\"'")
                places = [written] if os.path.isabs(written) else [os.path.join(place, written)
                                                                   for place in (folder, run_folder) if place]
                found = next((place for place in places if os.path.isfile(place)), None)
                digest = "missing " + written if found is None else "sha256 " + self.file_digest(found, open_files)
                line = match.group(1) + digest + match.group(3)
            lines.append(line)
        return "".join(lines)

    def key(self, run):
        hasher = hashlib.sha256()
        deck = self.keyed_text(run.text, run.folder, run_folder=run.folder)
        for part in (KEPT_FORMAT, self.version, SPICEINIT, run.name, "\n".join(run.outputs), deck):
            data = part.encode("utf-8")
            hasher.update(len(data).to_bytes(8, "little"))
            hasher.update(data)
        return hasher.hexdigest()

    def entry(self, run):
        return os.path.join(self.folder, f"{self.key(run)}.json.gz")

    def load(self, run, entry):
        """The run's result, read from its kept files. A damaged entry stops the bench and is never replaced."""
        key = os.path.basename(entry).split(".")[0]
        try:
            with gzip.open(entry, "rb") as handle:
                kept = json.loads(handle.read().decode("utf-8"))
            if not isinstance(kept, dict) or kept.get("format") != KEPT_FORMAT or kept.get("key") != key:
                raise ValueError("not a kept run of this key")
            files = kept.get("files")
            if not isinstance(files, dict) or sorted(files) != sorted(run.outputs):
                raise ValueError(f"expected the files {' '.join(run.outputs)}")
            contents = {name: files[name].encode("latin-1") for name in run.outputs}
        except (OSError, EOFError, zlib.error, ValueError, AttributeError) as error:
            raise BenchError(f"{entry}: kept run of {run.log} is damaged ({error}); delete it to simulate again")

        os.makedirs(run.folder, exist_ok=True)
        with open(os.path.join(run.folder, f"{run.name}.spice"), "w") as handle:
            handle.write(run.text)
        for name, content in contents.items():
            with open(os.path.join(run.folder, name), "wb") as handle:
                handle.write(content)
        try:
            return run.read(run.log)
        except BenchError as error:
            raise BenchError(f"{entry}: kept run of {run.log} cannot be read, delete it to simulate again: {error}")

    def store(self, run, entry):
        """Keeps a run that was read without fault. A temporary name and a rename leave no half entry."""
        files = {}
        for name in run.outputs:
            with open(os.path.join(run.folder, name), "rb") as handle:
                files[name] = handle.read().decode("latin-1")
        data = json.dumps({"format": KEPT_FORMAT, "key": os.path.basename(entry).split(".")[0], "run": run.name,
                           "files": files}).encode("utf-8")
        os.makedirs(self.folder, exist_ok=True)
        handle, partial = tempfile.mkstemp(prefix=os.path.basename(entry) + ".", suffix=".partial", dir=self.folder)
        try:
            with os.fdopen(handle, "wb") as output:
                output.write(gzip.compress(data, mtime=0))
            os.chmod(partial, 0o644)
            os.replace(partial, entry)
        finally:
            if os.path.exists(partial):
                os.remove(partial)


def run_all(runs):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    results = [None] * len(runs)
    entries, reused, kept = {}, [], None
    if KEPT and any(run.keep is not None for run in runs):
        kept = Kept(KEPT, ngspice_version(ngspice))
        entries = {index: kept.entry(run) for index, run in enumerate(runs) if run.keep is not None}
        for index, entry in entries.items():
            if os.path.exists(entry):
                results[index] = kept.load(runs[index], entry)
                reused.append(index)
    waiting = [index for index in range(len(runs)) if index not in reused]

    active = []
    try:
        while waiting or active:
            while waiting and len(active) < MAX_PROCESSES:
                index = waiting.pop(0)
                active.append((index, runs[index].start(ngspice), time.monotonic()))
            time.sleep(POLL_SECONDS)
            for entry in list(active):
                index, process, started = entry
                run = runs[index]
                code = process.poll()
                if code is None:
                    if time.monotonic() - started > run.timeout:
                        raise BenchError(f"{run.log}: ngspice did not finish in {run.timeout:.0f} s")
                    continue
                active.remove(entry)
                if code != 0:
                    raise BenchError(f"{run.log}: ngspice exited with {code}")
                results[index] = run.read(run.log)
                if index in entries:
                    try:
                        kept.store(run, entries[index])
                    except OSError as error:
                        print(f"kept runs: cannot keep {run.log} in {KEPT} ({error})", file=sys.stderr)
    finally:
        for _, process, _ in active:
            if process.poll() is None:
                process.kill()
                process.wait()
    if entries:
        print(f"kept runs: {len(reused)} of {len(entries)} transistor runs taken from {KEPT}", file=sys.stderr)
    return results


# Main

def environment():
    settings = {}
    for name, variable in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("dir", "SIGNOFF_DIR")):
        value = os.environ.get(variable, "")
        if not value:
            raise BenchError(f"{variable} is not set")
        settings[name] = os.path.abspath(value)
    for name, variable in (("vccd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP"), ("vddio", "SIGNOFF_VDDIO")):
        try:
            settings[name] = float(os.environ[variable])
        except (KeyError, ValueError):
            raise BenchError(f"{variable} is not set to a number")
    for name in ("header", "netlist"):
        if not os.path.isfile(settings[name]):
            raise BenchError(f"{settings[name]}: no such file")
    return settings


def wave_figures(model, found, fixtures, transients, vddio):
    figures = []
    for edge in EDGES:
        for fixture in fixtures:
            transient = transients[fixture]
            if not abs(transient.swing) > VOLTAGE_MATCH * vddio:
                raise BenchError(f"no swing into the fixture to {fixture.upper()}: "
                                 f"{transient.low:.4g} V with OUT low, {transient.high:.4g} V with OUT high")
            zero = edge_zero(edge, model["edge"], model["half"])
            rows = found[(edge, fixture)]["rows"]
            figures.append((f"{edge}_{fixture}", *wave_worst(rows, transient, zero, fixture_voltage(fixture, vddio))))
    return figures


def ramp_figures(model, fixtures, transients):
    figures = []
    for edge in EDGES:
        transient = transients[ramp_fixture(fixtures, edge)]
        reference = ramp_rate(transient, edge, model["edge"], model["half"])
        figures.append((f"ramp_{edge}", relative_ratio(model["ramp"][edge], reference)))
    return figures


PARTS = ("iv", "waveforms")


def arguments(argv):
    # signoff runs the two parts as two benches, so a planted fault simulates only the part it touches
    # --subset compares the fixed subset of I-V rows at tt as well, so a planted fault can name a cheap row
    usage = BenchError("usage: tables.py [--part iv|waveforms] [--subset] MODEL.ibs\n"
                       "       tables.py [--part iv|waveforms] [--subset] --corner-model ENVELOPE.ibs")
    args = list(argv[1:])
    parts, model, envelope, reduced = PARTS, None, None, False
    while args:
        word = args.pop(0)
        if word == "--part" and parts == PARTS and args and args[0] in PARTS:
            parts = (args.pop(0),)
        elif word == "--corner-model" and envelope is None and args and not args[0].startswith("-"):
            envelope = args.pop(0)
        elif word == "--subset" and not reduced:
            reduced = True
        elif model is None and not word.startswith("-"):
            model = word
        else:
            raise usage
    if (model is None) == (envelope is None) or (reduced and "iv" not in parts):
        raise usage
    return model or envelope, parts, envelope is not None, reduced


def corner_model(envelope, corner):
    if not corner:
        raise BenchError(f"--corner-model {envelope}: SIGNOFF_CORNER is not set")
    if not CORNER_NAME.fullmatch(corner):
        raise BenchError(f"--corner-model {envelope}: SIGNOFF_CORNER {corner!r} is not a plain lowercase name")
    stem, extension = os.path.splitext(envelope)
    if extension != ".ibs":
        raise BenchError(f"--corner-model {envelope}: the envelope is not an .ibs file")
    path = f"{stem}_{corner}{extension}"
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no model of corner {corner} beside {envelope}")
    return path


def main(argv):
    try:
        path, parts, by_corner, reduced = arguments(argv)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 2
    start = time.monotonic()
    iv, wave = "iv" in parts, "waveforms" in parts
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        settings = environment()
        if by_corner:
            path = corner_model(path, corner)
        model = read_ibis(path, waveforms=wave)
        check_corner(path, model, settings["vddio"], settings["temp"])
        tables = model["tables"]
        check_spans(path, tables, top_supply(path, model), model["voltage range"])
        compared, whole = tables, None
        if iv and (reduced or reduced_corner(corner)):
            try:
                compared, whole = subset(tables, settings["vddio"]), tables
            except BenchError as error:
                raise BenchError(f"{path}: {error}")
        found, fixtures = {}, ()
        if wave:
            found = fixture_tables(path, model, settings["vddio"])
            check_ramp_load(path, model, found)
            fixtures = model_fixtures(path, model)
        line = instance(settings["netlist"], read_ports(settings["netlist"]))

        # Transients first, as they run longest
        points = points_needed(compared, settings["vddio"], whole) if iv else set()
        waves = wave_runs(settings, line, found, fixtures, model["edge"], model["half"]) if wave else []
        runs = waves + (iv_runs(settings, line, points) if iv else []) + ([ac_run(settings, line)] if wave else [])
        outcomes = run_all(runs)
        transients = dict(zip(fixtures, outcomes[:len(waves)]))
        currents = {}
        for outcome in outcomes[len(waves):len(outcomes) - (1 if wave else 0)]:
            currents.update(outcome)

        results, waveforms, ramps = [], [], []
        try:
            if iv:
                reference = Reference(currents, settings["vddio"], whole)
                for table in TABLES:
                    results.append((table, *worst(table, compared[table], reference)))
            if wave:
                waveforms = wave_figures(model, found, fixtures, transients, settings["vddio"])
                ramps = ramp_figures(model, fixtures, transients)
                ramps.append(("c_comp", relative_ratio(model["c_comp"], outcomes[-1])))
        except BenchError as error:
            raise BenchError(f"{path}: {error}")
    except BenchError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    for table, value, voltage in results:
        print(f"{table}_ratio = {value:.4g}")
        print(f"{table}_worst_v = {voltage:.6g}")
    for name, value, moment in waveforms:
        print(f"{name}_ratio = {value:.4g}")
        print(f"{name}_worst_t = {moment:.6g}")
    for name, value in ramps:
        print(f"{name}_ratio = {value:.4g}")
    sys.stdout.flush()
    if iv:
        counts = ", ".join(f"{table} {len(compared[table])} of {len(tables[table])}" for table in TABLES)
        print(f"tables: compared rows at corner {corner or 'unset'}: {counts}", file=sys.stderr)
    print(f"tables: {len(points)} operating points and {len(waves)} transients in "
          f"{time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
