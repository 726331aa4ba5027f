"""Check of the surrogate's models at unseen supply and temperature points against direct ngspice ramps."""

import bisect
import html
import json
import math
import os
import re
import sys
import time

import tables
from tables import BenchError, EDGES, FIXTURES, STATES, TABLES, TITLES

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
REPORT = os.path.join("build", "report", "unseen.md")

# signoff runs the two parts as two benches, so a planted fault simulates only the part it touches
PARTS = ("iv", "waveforms")
CORNER = "tt"
AXES = ("vddio", "temperature")
UNITS = {"vddio": "V", "temperature": "C"}

NEAR = 0.1
PENALTY = 1000.0
LIMIT = 1.0

# Pad ramp at 10 V/ms in 1 us steps. A 10 mV step keeps the line between two points within 3 % of an ideal
# diode's current down to -40 C, and the pad's 0.58 pF draws under 10 nA at this rate.
RATE = 1e4
STEP = 1e-6
EDGE = 1e-6
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")
TEMP_MATCH = 1e-3

# V-T tables, [Ramp] and C_comp
FRACTIONS = (0.2, 0.5, 0.8)
TIME_FLOOR = 2e-12
KINDS = ("crossing", "rows")
WAVE_FIGURES = tuple(f"{edge}_{fixture}_{kind}" for edge in EDGES for fixture in FIXTURES for kind in KINDS)
FIGURES = WAVE_FIGURES + ("ramp_rising", "ramp_falling", "c_comp")
WAVE_ANALYSES = 2
AC_ANALYSES = 1

# Histogram bins: (0, 0.1], (0.1, 0.2], ... (1.9, 2.0], then everything above
BIN_EDGES = tuple(step / 10 for step in range(1, 21))


# Manifest

def number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path}: {where} is {json.dumps(value)}, not a finite number")
    return float(value)


def pair(path, where, value):
    if not isinstance(value, list) or len(value) != 2:
        raise BenchError(f"{path}: {where} is {json.dumps(value)}, not a pair of numbers")
    return tuple(number(path, f"{where}[{index}]", item) for index, item in enumerate(value))


def inside(path, where, point, limits):
    for axis, value in zip(AXES, point):
        low, high = limits[axis]
        if not low <= value <= high:
            raise BenchError(f"{path}: {where} has {axis} {value:g} {UNITS[axis]}, outside {low:g} to {high:g}")


def read_manifest(path, base):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise BenchError(f"{path}: cannot read the manifest ({error.strerror})")
    except ValueError as error:
        raise BenchError(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        raise BenchError(f"{path}: the manifest is not a JSON object")
    for name in ("range", "training", "points"):
        if name not in data:
            raise BenchError(f"{path}: no {name!r}")

    # Range
    if not isinstance(data["range"], dict):
        raise BenchError(f"{path}: 'range' is not an object")
    limits = {}
    for axis in AXES:
        if axis not in data["range"]:
            raise BenchError(f"{path}: 'range' has no {axis!r}")
        low, high = pair(path, f"range.{axis}", data["range"][axis])
        if not low < high:
            raise BenchError(f"{path}: range.{axis} runs from {low:g} to {high:g}, not upwards")
        limits[axis] = (low, high)
    if not limits["vddio"][0] > 0:
        raise BenchError(f"{path}: range.vddio starts at {limits['vddio'][0]:g} V, not above 0")

    # Training points
    if not isinstance(data["training"], list) or not data["training"]:
        raise BenchError(f"{path}: 'training' is not a list of (vddio, temperature) pairs")
    training = []
    for index, item in enumerate(data["training"]):
        where = f"training[{index}]"
        training.append(pair(path, where, item))
        inside(path, where, training[-1], limits)

    # Unseen points and their models
    if not isinstance(data["points"], list) or not data["points"]:
        raise BenchError(f"{path}: 'points' is not a list of points, or it is empty")
    points = []
    for index, item in enumerate(data["points"]):
        where = f"points[{index}]"
        if not isinstance(item, dict):
            raise BenchError(f"{path}: {where} is not an object")
        for name in (*AXES, "model"):
            if name not in item:
                raise BenchError(f"{path}: {where} has no {name!r}")
        vddio = number(path, f"{where}.vddio", item["vddio"])
        temperature = number(path, f"{where}.temperature", item["temperature"])
        inside(path, where, (vddio, temperature), limits)
        model = item["model"]
        if not isinstance(model, str) or not model:
            raise BenchError(f"{path}: {where}.model is {json.dumps(model)}, not a file name")
        model = os.path.join(base, model)
        if not os.path.isfile(model):
            raise BenchError(f"{path}: {where}.model {item['model']}: no such file")
        points.append({"index": index, "vddio": vddio, "temperature": temperature, "model": model,
                       "name": item["model"]})
    return {"range": limits, "training": training, "points": points}


def distance(point, other, limits):
    (v_low, v_high), (t_low, t_high) = limits["vddio"], limits["temperature"]
    return math.hypot((point[0] - other[0]) / (v_high - v_low), (point[1] - other[1]) / (t_high - t_low))


def nearest(point, training, limits):
    spacing, index = min((distance(point, other, limits), index) for index, other in enumerate(training))
    return spacing, training[index]


# Models

def read_model(point, limits):
    path = point["model"]
    model = tables.read_ibis(path, waveforms=True)
    tables.check_corner(path, model, point["vddio"], point["temperature"])
    tables.check_spans(path, model["tables"], limits["vddio"][1], point["vddio"])

    # Whole 3-state model
    missing = [fixture for fixture in FIXTURES if fixture not in tables.model_fixtures(path, model)]
    if missing:
        raise BenchError(f"{path}: Model_type {model['model_type']} has no fixture to {missing[0].upper()}")
    model["found"] = tables.fixture_tables(path, model, point["vddio"])
    tables.check_ramp_load(path, model, model["found"])
    for wave in model["waves"]:
        start = wave["rows"][0][0]
        if abs(start) > tables.TIME_MATCH * model["half"]:
            raise BenchError(f"{path}:{wave['line']}: [{wave['edge'].title()} Waveform] starts at {start:g} s, "
                             "not at the OUT edge's 50 % point")
    return model


def beyond_span(model_tables, vddio):
    count = 0
    for table, (low, high) in tables.spans(vddio, vddio).items():
        count += sum(1 for voltage, _ in model_tables[table] if voltage < low - EDGE or voltage > high + EDGE)
    return count


# Deck

def ramp_span(model_tables, vddio):
    # Cover the point's own span, the full-scale pads and any row written beyond the span
    pads = {-vddio, 2 * vddio, -1.0, vddio + 1.0}
    for table, rows in model_tables.items():
        for voltage, _ in rows:
            pad = tables.pad_of(table, voltage, vddio)
            pads.add(tables.clamp_pad(pad, vddio) if table == "gnd_clamp" else pad)
    return min(pads), max(pads)


def ramp_deck(header, netlist, line, vddio, vccd, temperature, start, stop):
    spice = tables.spice_number
    duration = (stop - start) / RATE
    text = tables.deck_head("I-V ramps at an unseen point", header, tables.clamp_fix(), netlist, line, vddio, vccd)
    text += [
        "voe_n oe_n 0 0",
        "vout out 0 0",
        f"vpad pad 0 pwl(0 {spice(start)} {spice(duration)} {spice(stop)})",
    ]
    text += [f"r{node} {node} 0 1g" for node in tables.LOADED]

    # The header holds .temp for the signoff corner, so the point's own temperature is set before any analysis
    text += [".control", "set filetype=ascii", f"option temp = {spice(temperature)}"]
    levels = {"off": (vccd, 0.0), "low": (0.0, 0.0), "high": (0.0, vccd)}
    for state in STATES:
        oe_n, out = levels[state]
        text += [
            f"alter voe_n dc = {spice(oe_n)}",
            f"alter vout dc = {spice(out)}",
            f"tran {spice(STEP)} {spice(duration)} 0 {spice(STEP)}",
            f"write {state}.raw v(pad) i(vpad)",
            "destroy all",
        ]
    text += [".endc", ".end", ""]
    return "\n".join(text)


def ramp_steps(start, stop):
    return len(STATES) * (stop - start) / RATE / STEP


# Ramps

def read_ramp(path, start, stop):
    vectors = tables.read_raw(path)
    for name in ("time", "v(pad)", "i(vpad)"):
        if name not in vectors:
            raise BenchError(f"{path}: no {name} vector")
    pads = vectors["v(pad)"]
    currents = [tables.pin_current(value) for value in vectors["i(vpad)"]]
    if len(pads) < 2:
        raise BenchError(f"{path}: the ramp has {len(pads)} points")
    for earlier, later in zip(pads, pads[1:]):
        if not later > earlier:
            raise BenchError(f"{path}: pad voltage {later:g} V does not rise from {earlier:g} V")

    # A transient that gave up part way still writes the points it reached
    if pads[0] > start + EDGE or pads[-1] < stop - EDGE:
        raise BenchError(f"{path}: the ramp covers {pads[0]:g} to {pads[-1]:g} V, not {start:g} to {stop:g} V")
    return pads, currents


def check_temperature(log, lines, temperature, count=len(STATES)):
    found = []
    for line in lines:
        match = ANALYSIS.search(line)
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError:
                raise BenchError(f"{log}: cannot read {line.strip()!r}")
    if len(found) != count:
        raise BenchError(f"{log}: {len(found)} analyses report their temperature, not {count}")
    for value in found:
        if abs(value - temperature) > TEMP_MATCH:
            raise BenchError(f"{log}: an analysis ran at {value:g} C, not at the point's {temperature:g} C")


def read_ramps(folder, log, start, stop, temperature):
    check_temperature(log, tables.log_lines(log), temperature)
    return {state: read_ramp(os.path.join(folder, f"{state}.raw"), start, stop) for state in STATES}


# Transient and C_comp at the point

def at_temperature(text, temperature):
    # The header holds .temp for the signoff corner, so the point's own temperature is set before any analysis
    lines = text.split("\n")
    if lines.count(".control") != 1:
        raise BenchError("the deck has no single .control section to set the temperature in")
    lines.insert(lines.index(".control") + 1, f"option temp = {tables.spice_number(temperature)}")
    return "\n".join(lines)


def point_wave_deck(header, netlist, line, vddio, vccd, temperature, r_fixture, fixture, edge_time, half):
    text = tables.wave_deck(header, tables.clamp_fix(), netlist, line, vddio, vccd, r_fixture,
                            tables.fixture_voltage(fixture, vddio), edge_time, half)
    return at_temperature(text, temperature)


def point_ac_deck(header, netlist, line, vddio, vccd, temperature):
    return at_temperature(tables.ac_deck(header, tables.clamp_fix(), netlist, line, vddio, vccd), temperature)


def read_wave(folder, log, stop, temperature):
    check_temperature(log, tables.log_lines(log), temperature, WAVE_ANALYSES)
    return tables.read_transient(folder, log, stop)


def read_ac(log, temperature):
    check_temperature(log, tables.log_lines(log), temperature, AC_ANALYSES)
    return tables.read_capacitance(log)


def interpolate(ramp, pad):
    pads, currents = ramp
    if pad < pads[0] - EDGE or pad > pads[-1] + EDGE:
        raise BenchError(f"pad {pad:g} V lies outside the ramp from {pads[0]:g} to {pads[-1]:g} V")
    return tables.linear(pads, currents, pad)


class Reference(tables.Reference):
    """The tables bench's conversion, read from ramps instead of operating points."""

    def __init__(self, ramps, vddio):
        super().__init__({}, vddio)
        self.ramps = ramps

    def pin(self, state, pad):
        return interpolate(self.ramps[state], pad)


# Comparison

def compare(point, model_tables, reference):
    entries = []
    for table in TABLES:
        rows = model_tables[table]
        scale = reference.full_scale(table, rows)
        if not math.isfinite(scale) or scale <= 0:
            raise BenchError(f"{TITLES[table]} full scale {scale:g} A is not a positive current")
        for voltage, current in rows:
            expected = reference.value(table, voltage)
            entries.append({
                "point": point["index"], "table": table, "voltage": voltage, "model": current,
                "reference": expected, "error": current - expected,
                "bound": max(tables.RELATIVE * abs(expected), tables.FLOOR * scale),
                "ratio": tables.ratio(current, expected, scale),
            })
    return entries


def penalties(point):
    return [{"point": point["index"], "table": table, "voltage": None, "model": None, "reference": None,
             "error": None, "bound": None, "ratio": PENALTY} for table in TABLES]


def worst(entries):
    chosen = None
    for entry in entries:
        if chosen is None or entry["ratio"] > chosen["ratio"]:
            chosen = entry
    if chosen is None:
        raise BenchError("no row to compare")
    return chosen


def worst_by_table(entries):
    return {table: worst([entry for entry in entries if entry["table"] == table]) for table in TABLES}


# V-T tables, [Ramp] and C_comp

def place_of(point):
    return f"point {point['index']} ({point['vddio']:g} V, {point['temperature']:g} C)"


def table_title(edge, fixture):
    return f"[{edge.title()} Waveform] into {fixture.upper()}"


def window(times, values, start, stop):
    """The run between start and stop as a piecewise-linear curve, its ends interpolated."""
    inner = range(bisect.bisect_right(times, start), bisect.bisect_left(times, stop))
    moments = [start] + [times[index] for index in inner] + [stop]
    levels = ([tables.interpolate(times, values, start)] + [values[index] for index in inner]
              + [tables.interpolate(times, values, stop)])
    return moments, levels


def crossings(moments, levels, least):
    """First time at each fraction of the way from a curve's first level to its last."""
    # A curve whose ends lie within the least swing has no edge to time, only noise
    start, end = levels[0], levels[-1]
    if not abs(end - start) > least:
        return dict.fromkeys(FRACTIONS)
    return {fraction: tables.crossing(moments, levels, start + fraction * (end - start), moments[0], moments[-1])
            for fraction in FRACTIONS}


def crossing_entries(point, edge, fixture, rows, transient, zero, half, least):
    model = crossings([moment for moment, _ in rows], [voltage for _, voltage in rows], least)
    moments, levels = window(transient.time, transient.pad, zero, zero + half)
    direct = crossings([moment - zero for moment in moments], levels, least)

    entries = []
    for fraction in FRACTIONS:
        entry = {"point": point["index"], "figure": f"{edge}_{fixture}_crossing", "at": fraction,
                 "model": model[fraction], "reference": direct[fraction], "error": None, "bound": None,
                 "ratio": PENALTY}
        if model[fraction] is None or direct[fraction] is None:
            side = "the model" if model[fraction] is None else "the direct run"
            entry["note"] = (f"{place_of(point)}, {table_title(edge, fixture)}: {side} never crosses "
                             f"{fraction * 100:g} % of its swing, ratio {PENALTY:g}")
        else:
            entry["error"] = model[fraction] - direct[fraction]
            entry["bound"] = max(tables.RELATIVE * abs(direct[fraction]), TIME_FLOOR)
            entry["ratio"] = abs(entry["error"]) / entry["bound"]
        entries.append(entry)
    return entries


def best_shift(transient, zero, moment, voltage, half, v_fixture, swing):
    """Least ratio of one row over the time shifts that the crossing bound allows.

    Between two solver points the ratio has no minimum other than where the run meets the row, so the
    curve's own points and the window's ends hold the least value when it does not.
    """
    limit = max(tables.RELATIVE * moment, TIME_FLOOR)
    target = zero + moment

    # The shift stays within the table's own half window, since beyond it the run holds the other edge
    moments, levels = window(transient.time, transient.pad, zero + max(moment - limit, 0.0),
                             zero + min(moment + limit, half))

    # Where the run meets the row, the nearest such time
    hits = []
    for (t0, v0), (t1, v1) in zip(zip(moments, levels), zip(moments[1:], levels[1:])):
        if v0 == voltage:
            hits.append(t0)
        elif (v0 - voltage) * (v1 - voltage) < 0:
            hits.append(t0 + (t1 - t0) * (voltage - v0) / (v1 - v0))
    if hits:
        nearest_hit = min(hits, key=lambda hit: (abs(hit - target), hit))
        return 0.0, nearest_hit - target, voltage

    value, _, chosen, level = min((tables.ratio(voltage - v_fixture, level - v_fixture, swing),
                                   abs(candidate - target), candidate, level)
                                  for candidate, level in zip(moments, levels))
    return value, chosen - target, level


def row_entries(point, edge, fixture, rows, transient, zero, half, v_fixture, swing):
    entries = []
    for moment, voltage in rows:
        value, shift, direct = best_shift(transient, zero, min(moment, half), voltage, half, v_fixture, swing)
        entries.append({
            "point": point["index"], "figure": f"{edge}_{fixture}_rows", "at": moment, "shift": shift,
            "model": voltage, "reference": direct, "error": voltage - direct,
            "bound": max(tables.RELATIVE * abs(direct - v_fixture), tables.FLOOR * swing), "ratio": value,
        })
    return entries


def relative_entry(point, figure, model, direct):
    return {"point": point["index"], "figure": figure, "at": None, "model": model, "reference": direct,
            "error": model - direct, "bound": tables.RELATIVE * abs(direct),
            "ratio": tables.relative_ratio(model, direct)}


def wave_entries(point, model, transients, capacitance):
    vddio = point["vddio"]
    least = tables.VOLTAGE_MATCH * vddio
    entries = []
    for edge in EDGES:
        zero = tables.edge_zero(edge, model["edge"], model["half"])
        for fixture in FIXTURES:
            transient = transients[fixture]
            if not abs(transient.swing) > least:
                raise BenchError(f"no swing into the fixture to {fixture.upper()}: "
                                 f"{transient.low:.4g} V with OUT low, {transient.high:.4g} V with OUT high")
            rows = model["found"][(edge, fixture)]["rows"]
            entries += crossing_entries(point, edge, fixture, rows, transient, zero, model["half"], least)
            entries += row_entries(point, edge, fixture, rows, transient, zero, model["half"],
                                   tables.fixture_voltage(fixture, vddio), abs(transient.swing))

    # Ramp by the tables bench's rule, the load pulling against the edge
    for edge in EDGES:
        transient = transients[tables.ramp_fixture(FIXTURES, edge)]
        try:
            direct = tables.ramp_rate(transient, edge, model["edge"], model["half"])
        except BenchError as error:
            entries.append({"point": point["index"], "figure": f"ramp_{edge}", "at": None,
                            "model": model["ramp"][edge], "reference": None, "error": None, "bound": None,
                            "ratio": PENALTY,
                            "note": f"{place_of(point)}, [Ramp]: in the direct run {error}, ratio {PENALTY:g}"})
            continue
        entries.append(relative_entry(point, f"ramp_{edge}", model["ramp"][edge], direct))

    entries.append(relative_entry(point, "c_comp", model["c_comp"], capacitance))
    return entries


def figure_penalties(point):
    return [{"point": point["index"], "figure": figure, "at": None, "model": None, "reference": None, "error": None,
             "bound": None, "ratio": PENALTY, "close": True} for figure in FIGURES]


def worst_by_figure(entries):
    return {figure: worst([entry for entry in entries if entry["figure"] == figure]) for figure in FIGURES}


# Histogram

def bin_counts(values, edges=BIN_EDGES):
    counts = [0] * (len(edges) + 1)
    for value in values:
        counts[bisect.bisect_left(edges, value)] += 1
    return counts


def histogram_svg(title, counts, edges=BIN_EDGES):
    width, height = 560, 280
    left, right, top, bottom = 50, 20, 40, 50
    plot_width, plot_height = width - left - right, height - top - bottom
    bar = plot_width / len(counts)
    tallest = max(max(counts), 1)
    escape = html.escape

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
        f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
        "<!-- Generated by benches/unseen.py -->",
        f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
        f'<text x="{width / 2:.1f}" y="20" text-anchor="middle" font-size="13">{escape(title)}</text>',
    ]

    # Bars
    for index, count in enumerate(counts):
        if not count:
            continue
        size = plot_height * count / tallest
        x, y = left + index * bar, top + plot_height - size
        colour = "#4a7ab5" if index < len(edges) and edges[index] <= LIMIT else "#c8453c"
        lines.append(f'<rect x="{x + 1:.1f}" y="{y:.1f}" width="{bar - 2:.1f}" height="{size:.1f}" '
                     f'fill="{colour}"/>')
        lines.append(f'<text x="{x + bar / 2:.1f}" y="{y - 3:.1f}" text-anchor="middle">{count}</text>')

    # Axes and labels
    base = top + plot_height
    lines.append(f'<line x1="{left}" y1="{base}" x2="{left + plot_width}" y2="{base}" stroke="black"/>')
    lines.append(f'<line x1="{left}" y1="{top}" x2="{left}" y2="{base}" stroke="black"/>')
    labels = [(0, "0")] + [(index + 1, f"{edge:g}") for index, edge in enumerate(edges) if (index + 1) % 5 == 0]
    for position, label in labels:
        x = left + position * bar
        lines.append(f'<line x1="{x:.1f}" y1="{base}" x2="{x:.1f}" y2="{base + 4}" stroke="black"/>')
        lines.append(f'<text x="{x:.1f}" y="{base + 16}" text-anchor="middle">{escape(label)}</text>')
    overflow = f"&gt; {edges[-1]:g}"
    lines.append(f'<text x="{left + (len(counts) - 0.5) * bar:.1f}" y="{base + 16}" '
                 f'text-anchor="middle">{overflow}</text>')
    limit = left + bisect.bisect_left(edges, LIMIT) * bar + bar
    lines.append(f'<line x1="{limit:.1f}" y1="{top}" x2="{limit:.1f}" y2="{base}" stroke="#c8453c" '
                 f'stroke-dasharray="4 3"/>')
    lines.append(f'<text x="{left - 6}" y="{top + 4}" text-anchor="end">{tallest}</text>')
    lines.append(f'<text x="{left - 6}" y="{base + 4}" text-anchor="end">0</text>')
    lines.append(f'<text x="{left + plot_width / 2:.1f}" y="{height - 12}" text-anchor="middle">'
                 f'error / bound</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# Report

def cell(text):
    return str(text).replace("|", "\\|")


def current_text(value):
    return f"{value:.4g} A"


def value_text(figure, value):
    if value is None:
        return ""
    if figure.endswith("_crossing"):
        return f"{value * 1e12:.4g} ps"
    if figure.endswith("_rows"):
        return f"{value:.4g} V"
    if figure.startswith("ramp_"):
        return f"{value * 1e-9:.4g} V/ns"
    return f"{value * 1e15:.4g} fF"


def at_text(entry):
    if entry["at"] is None:
        return ""
    if entry["figure"].endswith("_crossing"):
        return f"{entry['at'] * 100:g} %"
    return f"{entry['at'] * 1e9:.6g} ns, shift {entry['shift'] * 1e12:.4g} ps"


def figure_title(figure):
    if figure in WAVE_FIGURES:
        edge, fixture, kind = figure.split("_")
        return f"{table_title(edge, fixture)}, {'crossings' if kind == 'crossing' else 'rows'}"
    return {"ramp_rising": "[Ramp] dV/dt_r", "ramp_falling": "[Ramp] dV/dt_f", "c_comp": "C_comp"}[figure]


def figure_lines(points, checks):
    lines = [
        "",
        "## V-T tables, [Ramp] and C_comp",
        "",
        "Each V-T table is compared with a direct transient of the kit netlist into the same fixture at the point's "
        "own VDDIO and temperature, timed from the 50 % point of the OUT edge. Its 20, 50 and 80 % crossings, each "
        "taken between its own levels at the start and at the end of the table, miss when they lie further from "
        f"the direct run's than {tables.RELATIVE * 100:g} % of the direct crossing time or "
        f"{TIME_FLOOR * 1e12:g} ps, whichever is larger. Each row may move in time by as much as that bound allows "
        f"at the row's own time, within the table's half window, and misses when it still lies further from the "
        f"run than {tables.RELATIVE * 100:g} % of the voltage across the fixture or {tables.FLOOR * 100:g} % of "
        f"the run's swing. [Ramp] and C_comp miss by more than {tables.RELATIVE * 100:g} % of the direct value. "
        "The ramp is the 20 to 80 % rate into the fixture that pulls against the edge, and C_comp comes from an "
        "AC run with the driver off and PAD at VDDIO / 2. A crossing that either side never reaches takes a "
        f"ratio of {PENALTY:g}.",
        "",
        "| figure | compared | misses | worst ratio | worst at |",
        "| --- | --- | --- | --- | --- |",
    ]
    for figure, chosen in worst_by_figure(checks).items():
        own = [entry for entry in checks if entry["figure"] == figure]
        compared = sum(1 for entry in own if not entry.get("close"))
        misses = sum(1 for entry in own if entry["ratio"] > LIMIT)
        place = f"point {chosen['point']}" + (f", {at_text(chosen)}" if chosen["at"] is not None else "")
        lines.append(f"| `{figure}_ratio` | {compared} | {misses} | {chosen['ratio']:.4g} | {place} |")

    lines += ["", "### Misses of the V-T tables, [Ramp] and C_comp", ""]
    missed = [entry for entry in checks if entry["ratio"] > LIMIT]
    if missed:
        lines += ["| point | VDDIO | temperature | figure | at | model | direct | error | bound | ratio |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for entry in missed:
            point = points[entry["point"]]
            figure = entry["figure"]
            head = f"| {entry['point']} | {point['vddio']:g} V | {point['temperature']:g} C | {figure_title(figure)} |"
            if entry.get("close"):
                lines.append(f"{head} all | too close to training | | | | {entry['ratio']:.4g} |")
                continue
            error = value_text(figure, entry["error"]) if entry["error"] is not None else "never crosses"
            lines.append(f"{head} {at_text(entry)} | {value_text(figure, entry['model'])} | "
                         f"{value_text(figure, entry['reference'])} | {error} | "
                         f"{value_text(figure, entry['bound'])} | {entry['ratio']:.4g} |")
    else:
        lines.append("No figure misses.")

    lines += ["", "### Ratios of the V-T tables", ""]
    for figure in WAVE_FIGURES:
        lines.append(f"![{figure_title(figure)}](unseen_{figure}.svg)")
    return lines


def report_path(root, parts):
    if parts == PARTS:
        return os.path.join(root, REPORT)
    return os.path.join(root, os.path.dirname(REPORT), f"unseen_{parts[0]}.md")


def report_text(manifest_path, manifest, entries, checks, parts=PARTS):
    points = manifest["points"]
    count = f"{len(points)} point" + ("" if len(points) == 1 else "s")
    lines = [
        "# Surrogate models at unseen points",
        "",
        f"Manifest `{cell(manifest_path)}`, {count} at corner {CORNER}. A row misses when its "
        f"error exceeds the larger of {tables.RELATIVE * 100:g} % of the reference and "
        f"{tables.FLOOR * 100:g} % of the table's full scale (ratio over {LIMIT:g}). A point closer than "
        f"{NEAR:g} to a training point, in distance normalised to the range, takes a ratio of {PENALTY:g} "
        "in every table.",
        "",
        "## Points",
        "",
        "| point | VDDIO | temperature | model | nearest training point | distance | rows | beyond span |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for point in points:
        other = point["nearest"]
        compared = [entry for entry in entries if entry["point"] == point["index"] and entry["voltage"] is not None]
        rows = str(len(compared)) if point["spacing"] >= NEAR else "too close, not compared"
        lines.append(f"| {point['index']} | {point['vddio']:g} V | {point['temperature']:g} C | "
                     f"{cell(point['name'])} | {other[0]:g} V, {other[1]:g} C | {point['spacing']:.3f} | "
                     f"{rows} | {point['beyond']} |")

    if "iv" in parts:
        lines += iv_lines(points, entries)
    if "waveforms" in parts:
        lines += figure_lines(points, checks)
    return "\n".join(lines) + "\n"


def iv_lines(points, entries):
    lines = ["", "## Summary", "", "| table | rows | misses | worst ratio | worst at |", "| --- | --- | --- | --- | --- |"]
    for table, chosen in worst_by_table(entries).items():
        own = [entry for entry in entries if entry["table"] == table]
        misses = sum(1 for entry in own if entry["ratio"] > LIMIT)
        place = f"point {chosen['point']}"
        if chosen["voltage"] is not None:
            place += f", {chosen['voltage']:.6g} V"
        lines.append(f"| {TITLES[table]} | {len(own)} | {misses} | {chosen['ratio']:.4g} | {place} |")

    lines += ["", "## Misses", ""]
    missed = [entry for entry in entries if entry["ratio"] > LIMIT]
    if missed:
        lines += ["| point | VDDIO | temperature | table | voltage | model | reference | error | bound | ratio |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for entry in missed:
            point = points[entry["point"]]
            head = f"| {entry['point']} | {point['vddio']:g} V | {point['temperature']:g} C | {TITLES[entry['table']]} |"
            if entry["voltage"] is None:
                lines.append(f"{head} all | too close to training | | | | {entry['ratio']:.4g} |")
                continue
            lines.append(f"{head} {entry['voltage']:.6g} V | {current_text(entry['model'])} | "
                         f"{current_text(entry['reference'])} | {current_text(entry['error'])} | "
                         f"{current_text(entry['bound'])} | {entry['ratio']:.4g} |")
    else:
        lines.append("No row misses.")

    lines += ["", "## Ratios", ""]
    for table in TABLES:
        lines.append(f"![{TITLES[table]}](unseen_{table}.svg)")
    return lines


def write_report(root, manifest_path, manifest, entries, checks, parts=PARTS):
    report = report_path(root, parts)
    files = {report: report_text(manifest_path, manifest, entries, checks, parts)}
    for table in TABLES if "iv" in parts else ():
        counts = bin_counts(entry["ratio"] for entry in entries if entry["table"] == table)
        title = f"{TITLES[table]} at {len(manifest['points'])} unseen points"
        files[os.path.join(os.path.dirname(report), f"unseen_{table}.svg")] = histogram_svg(title, counts)
    for figure in WAVE_FIGURES if "waveforms" in parts else ():
        counts = bin_counts(entry["ratio"] for entry in checks if entry["figure"] == figure)
        title = f"{figure_title(figure)} at {len(manifest['points'])} unseen points"
        files[os.path.join(os.path.dirname(report), f"unseen_{figure}.svg")] = histogram_svg(title, counts)
    try:
        os.makedirs(os.path.dirname(report), exist_ok=True)
        for path, text in files.items():
            with open(path, "w") as handle:
                handle.write(text)
    except OSError as error:
        raise BenchError(f"{error.filename}: cannot write the report ({error.strerror})")
    return report


# Main

def ramp_run(settings, line, point, model_tables):
    start, stop = ramp_span(model_tables, point["vddio"])
    folder = os.path.join(settings["dir"], f"point{point['index']}")
    text = ramp_deck(settings["header"], settings["netlist"], line, point["vddio"], settings["vccd"],
                     point["temperature"], start, stop)
    timeout = tables.TIMEOUT_BASE + tables.TIMEOUT_PER_STEP * ramp_steps(start, stop)
    return tables.Run("ramps", folder, text, timeout,
                      lambda log: read_ramps(folder, log, start, stop, point["temperature"]),
                      keep=tuple(f"{state}.raw" for state in STATES))


def point_runs(settings, line, point, model):
    folder = os.path.join(settings["dir"], f"point{point['index']}")
    temperature = point["temperature"]
    stop = tables.stop_time(model["edge"], model["half"])
    timeout = tables.TIMEOUT_BASE + tables.TIMEOUT_PER_STEP * stop / tables.TMAX
    waves = {}
    for fixture in FIXTURES:
        place = os.path.join(folder, f"wave_{fixture}")
        text = point_wave_deck(settings["header"], settings["netlist"], line, point["vddio"], settings["vccd"],
                               temperature, model["found"][("rising", fixture)]["r_fixture"], fixture,
                               model["edge"], model["half"])
        waves[fixture] = tables.Run("wave", place, text, timeout,
                                    lambda log, place=place: read_wave(place, log, stop, temperature),
                                    keep=("wave.raw",))
    text = point_ac_deck(settings["header"], settings["netlist"], line, point["vddio"], settings["vccd"], temperature)
    ac = tables.Run("ac", os.path.join(folder, "c_comp"), text, tables.TIMEOUT_BASE,
                    lambda log: read_ac(log, temperature), keep=())
    return {"waves": waves, "ramps": ramp_run(settings, line, point, model["tables"]), "ac": ac}


def run(manifest_path, root, parts=PARTS):
    settings = tables.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner != CORNER:
        raise BenchError(f"the surrogate models are at {CORNER}, and SIGNOFF_CORNER is {corner or 'unset'}")
    manifest = read_manifest(manifest_path, os.getcwd())
    line = tables.instance(settings["netlist"], tables.read_ports(settings["netlist"]))

    entries, checks, jobs = [], [], []
    for point in manifest["points"]:
        model = read_model(point, manifest["range"])
        place = place_of(point)
        point["beyond"] = beyond_span(model["tables"], point["vddio"])
        if point["beyond"]:
            print(f"unseen: {place} has {point['beyond']} rows beyond its own span, compared all the same",
                  file=sys.stderr)
        spacing, other = nearest((point["vddio"], point["temperature"]), manifest["training"], manifest["range"])
        point["spacing"], point["nearest"] = spacing, other
        if spacing < NEAR:
            print(f"unseen: {place} lies {spacing:.3f} from training point ({other[0]:g} V, {other[1]:g} C), "
                  f"under {NEAR:g}, so every table takes ratio {PENALTY:g}", file=sys.stderr)
            entries += penalties(point) if "iv" in parts else []
            checks += figure_penalties(point) if "waveforms" in parts else []
            continue
        jobs.append((point, model, point_runs(settings, line, point, model)))

    # Transients first, as they run longest
    iv, wave = "iv" in parts, "waveforms" in parts
    runs = [run for _, _, own in jobs for run in own["waves"].values()] if wave else []
    runs += [own["ramps"] for _, _, own in jobs] if iv else []
    runs += [own["ac"] for _, _, own in jobs] if wave else []
    outcome = dict(zip(runs, tables.run_all(runs))) if runs else {}
    for point, model, own in jobs:
        try:
            if iv:
                entries += compare(point, model["tables"], Reference(outcome[own["ramps"]], point["vddio"]))
            if wave:
                transients = {fixture: outcome[run] for fixture, run in own["waves"].items()}
                checks += wave_entries(point, model, transients, outcome[own["ac"]])
        except BenchError as error:
            raise BenchError(f"{point['model']}: {error}")
    for entry in checks:
        if "note" in entry:
            print(f"unseen: {entry['note']}", file=sys.stderr)
    chosen = worst_by_table(entries) if iv else {}
    figures = worst_by_figure(checks) if wave else {}
    report = write_report(root, manifest_path, manifest, entries, checks, parts)
    return manifest, chosen, figures, report, len(jobs)


def figure_place(entry):
    place = f"point {entry['point']}"
    return place + (f" at {at_text(entry)}" if entry["at"] is not None else "")


def arguments(argv):
    args = list(argv[1:])
    parts = PARTS
    if len(args) == 3 and args[0] == "--part" and args[1] in PARTS:
        parts = (args[1],)
        args = args[2:]
    if len(args) != 1 or args[0].startswith("-"):
        return None
    return args[0], parts


def main(argv, root=ROOT):
    given = arguments(argv)
    if given is None:
        print("usage: unseen.py [--part iv|waveforms] MANIFEST.json", file=sys.stderr)
        return 2
    path, parts = given
    start = time.monotonic()
    try:
        manifest, chosen, figures, report, simulated = run(path, root, parts)
    except BenchError as error:
        print(f"unseen: {error}", file=sys.stderr)
        return 1

    for table in chosen:
        print(f"{table}_ratio = {chosen[table]['ratio']:.4g}")
    for figure in FIGURES if figures else ():
        print(f"{figure}_ratio = {figures[figure]['ratio']:.4g}")
    print(f"points = {len(manifest['points'])}")
    sys.stdout.flush()
    for table, entry in chosen.items():
        place = f"point {entry['point']}" + ("" if entry["voltage"] is None else f" at {entry['voltage']:.6g} V")
        print(f"unseen: {TITLES[table]} worst ratio {entry['ratio']:.4g}, {place}", file=sys.stderr)
    for figure, entry in figures.items():
        print(f"unseen: {figure_title(figure)} worst ratio {entry['ratio']:.4g}, {figure_place(entry)}",
              file=sys.stderr)
    print(f"unseen: {simulated} of {len(manifest['points'])} points simulated in {time.monotonic() - start:.0f} s, "
          f"report {report}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
