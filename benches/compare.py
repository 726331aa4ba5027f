"""Differences between the written models of two builds, each as a fraction of the benches' own bound."""

import bisect
import os
import sys

import tables
import unseen
from tables import BenchError, EDGES, TABLES, TITLES

COLUMNS = ("typ", "min", "max")
SUFFIXES = {"typ": "", "min": " min", "max": " max"}
KINDS = (*TABLES, "crossing", "wave_rows", "ramp", "c_comp")
RAMP_NAMES = {"rising": "dV/dt_r", "falling": "dV/dt_f"}
PREFIXES = ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))
NOTE = ("V-T rows are compared at equal times, with no time shift, so they are held tighter here than by the "
        "unseen bench")


# Models

def read_model(path):
    model = tables.read_ibis(path, waveforms=True)
    for table in TABLES:
        voltages = [voltage for voltage, _ in model["tables"][table]]
        for earlier, later in zip(voltages, voltages[1:]):
            if not later > earlier:
                raise BenchError(f"{path}: {TITLES[table]} row at {later:g} V does not follow {earlier:g} V")
    model["path"] = path
    model["found"] = tables.fixture_tables(path, model, model["voltage range"])
    return model


def supply(model, column):
    value = model[f"voltage range{SUFFIXES[column]}"]
    value = model["voltage range"] if value is None else value
    if not value > 0:
        raise BenchError(f"{model['path']}: [Voltage Range] gives no positive {column} supply")
    return value


def column_points(rows, index):
    return [(axis, columns[index]) for axis, columns, _ in rows if columns[index] is not None]


def paired(before, after, before_rows, after_rows, index, title):
    """Both builds' points of one column, or None when neither build writes the column."""
    old, new = column_points(before_rows, index), column_points(after_rows, index)
    if not old and not new:
        return None
    for model, points in ((before, old), (after, new)):
        if not points:
            raise BenchError(f"{model['path']}: {title} has no {COLUMNS[index]} column, and the other build has one")
    return old, new


def curve(points):
    return [axis for axis, _ in points], [value for _, value in points]


def at(xs, ys, x):
    # A row's own value is taken as written, since the interpolation can round it
    index = bisect.bisect_left(xs, x)
    if index < len(xs) and xs[index] == x:
        return ys[index]
    return tables.linear(xs, ys, x)


def quantity(value, unit):
    scale, prefix = next(((scale, prefix) for scale, prefix in PREFIXES if abs(value) >= scale), PREFIXES[-1])
    return f"{value / scale:.4g} {prefix}{unit}"


class TableReference(tables.Reference):
    """The tables bench's full scale, taken from one column of a model's own I-V tables."""

    def __init__(self, model, index, vddio):
        super().__init__({}, vddio)
        self.curves = {}
        for table in TABLES:
            points = column_points(model["columns"][table], index)
            if points:
                self.curves[table] = curve(points)

    def table(self, name, voltage):
        # A table without this column adds no current, as in a simulator's reading of NA
        if name not in self.curves:
            return 0.0
        return at(*self.curves[name], voltage)

    def pin(self, state, pad):
        # With the driver off the pin carries both clamps, as a simulator of the model adds them
        off = self.table("gnd_clamp", pad) + self.table("power_clamp", self.vddio - pad)
        if state == "low":
            return off + self.table("pulldown", pad)
        if state == "high":
            return off + self.table("pullup", self.vddio - pad)
        return off


# Figures

def entry(kind, ratio, where):
    return {"kind": kind, "ratio": ratio, "where": where}


def iv_entries(before, after):
    entries = []
    for table in TABLES:
        for index, column in enumerate(COLUMNS):
            pair = paired(before, after, before["columns"][table], after["columns"][table], index, TITLES[table])
            if pair is None:
                continue
            old, new = pair
            scale = TableReference(before, index, supply(before, column)).full_scale(table, old)
            if not scale > 0:
                raise BenchError(f"{before['path']}: {TITLES[table]} {column} full scale {scale:g} A "
                                 "is not a positive current")

            # Rows of both builds, each side linear between its own rows
            old_curve, new_curve = curve(old), curve(new)
            for voltage in sorted({axis for axis, _ in old} | {axis for axis, _ in new}):
                was, now = at(*old_curve, voltage), at(*new_curve, voltage)
                bound = max(tables.RELATIVE * abs(was), tables.FLOOR * scale)
                entries.append(entry(table, tables.ratio(now, was, scale),
                                     f"{column}, {voltage:.6g} V: before {quantity(was, 'A')}, "
                                     f"after {quantity(now, 'A')}, bound {quantity(bound, 'A')}"))
    return entries


def wave_title(edge, fixture):
    return f"[{edge.title()} Waveform] into {fixture.upper()}"


def wave_entries(before, after):
    if set(before["found"]) != set(after["found"]):
        fixtures = [" and ".join(sorted({fixture.upper() for _, fixture in model["found"]}))
                    for model in (before, after)]
        raise BenchError(f"{after['path']}: V-T tables into {fixtures[1]}, but into {fixtures[0]} "
                         f"in {before['path']}")
    entries = []
    for (edge, fixture), wave in before["found"].items():
        title = wave_title(edge, fixture)
        for index, column in enumerate(COLUMNS):
            pair = paired(before, after, wave["columns"], after["found"][(edge, fixture)]["columns"], index, title)
            if pair is None:
                continue
            old, new = curve(pair[0]), curve(pair[1])
            least = tables.VOLTAGE_MATCH * supply(before, column)
            swing = abs(old[1][-1] - old[1][0])
            if not swing > least:
                raise BenchError(f"{before['path']}: {title} {column} swings {swing:g} V, no edge to compare")

            # Crossings, each curve between its own first and last levels
            was, now = unseen.crossings(*old, least), unseen.crossings(*new, least)
            for fraction in unseen.FRACTIONS:
                for model, times in ((before, was), (after, now)):
                    if times[fraction] is None:
                        raise BenchError(f"{model['path']}: {title} {column} never crosses "
                                         f"{fraction * 100:g} % of its swing")
                bound = max(tables.RELATIVE * abs(was[fraction]), unseen.TIME_FLOOR)
                entries.append(entry("crossing", abs(now[fraction] - was[fraction]) / bound,
                                     f"{title}, {column}, {fraction * 100:g} %: before {was[fraction] * 1e12:.4g} ps, "
                                     f"after {now[fraction] * 1e12:.4g} ps, bound {bound * 1e12:.4g} ps"))

            # Rows at the before build's own times
            bound = tables.FLOOR * swing
            for moment, level in pair[0]:
                value = at(*new, moment)
                entries.append(entry("wave_rows", abs(value - level) / bound,
                                     f"{title}, {column}, {moment * 1e9:.6g} ns: before {quantity(level, 'V')}, "
                                     f"after {quantity(value, 'V')}, bound {quantity(bound, 'V')}"))
    return entries


def relative(kind, before, after, old, new, title, unit, scale):
    entries = []
    for column, was, now in zip(COLUMNS, old, new):
        if was is None and now is None:
            continue
        for model, value in ((before, was), (after, now)):
            if value is None:
                raise BenchError(f"{model['path']}: {title} has no {column} value, and the other build has one")
        if was == 0:
            raise BenchError(f"{before['path']}: {title} {column} is 0, so no relative difference")
        entries.append(entry(kind, tables.relative_ratio(now, was),
                             f"{title} {column}: before {was * scale:.5g} {unit}, after {now * scale:.5g} {unit}, "
                             f"bound {tables.RELATIVE * abs(was) * scale:.4g} {unit}"))
    return entries


def model_entries(before, after):
    entries = iv_entries(before, after) + wave_entries(before, after)
    for edge in EDGES:
        entries += relative("ramp", before, after, before["ramp"][f"{edge} columns"],
                            after["ramp"][f"{edge} columns"], RAMP_NAMES[edge], "V/ns", 1e-9)
    entries += relative("c_comp", before, after, before["c_comp columns"], after["c_comp columns"],
                        "C_comp", "fF", 1e15)
    return entries


def worst(entries):
    chosen = None
    for candidate in entries:
        if chosen is None or candidate["ratio"] > chosen["ratio"]:
            chosen = candidate
    return chosen


# Byte-equal files and rows

def file_bytes(path):
    try:
        with open(path, "rb") as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the model ({error.strerror})")


def row_tables(model):
    found = [model["columns"][table] for table in TABLES]
    return found + [model["found"][key]["columns"] for key in sorted(model["found"])]


def equal_rows(before, after):
    equal = total = 0
    for old, new in zip(row_tables(before), row_tables(after)):
        equal += sum(1 for was, now in zip(old, new) if was[2] == now[2])
        total += max(len(old), len(new))
    return equal, total


# Pairs of files

def ibis_names(folder):
    try:
        return {name for name in os.listdir(folder) if name.endswith(".ibs")}
    except OSError as error:
        raise BenchError(f"{folder}: cannot list the models ({error.strerror})")


def file_pairs(before, after):
    if os.path.isdir(before) and os.path.isdir(after):
        old, new = ibis_names(before), ibis_names(after)
        if old != new:
            missing = [f"{name} is not in {after}" for name in sorted(old - new)]
            missing += [f"{name} is not in {before}" for name in sorted(new - old)]
            raise BenchError("; ".join(missing))
        if not old:
            raise BenchError(f"{before}: no .ibs files")
        return [(name, os.path.join(before, name), os.path.join(after, name)) for name in sorted(old)]
    if os.path.isfile(before) and os.path.isfile(after):
        name = os.path.basename(before)
        if os.path.basename(after) != name:
            name = f"{name} against {os.path.basename(after)}"
        return [(name, before, after)]
    for path in (before, after):
        if not os.path.exists(path):
            raise BenchError(f"{path}: no such file or folder")
    raise BenchError(f"{before} and {after} are not both folders or both files")


def window_note(name, before, after):
    if abs(after["half"] - before["half"]) <= tables.TIME_MATCH * before["half"]:
        return None
    return (f"{name}: V-T tables end at {after['half'] * 1e9:.6g} ns after and {before['half'] * 1e9:.6g} ns before, "
            "and each curve is held at its last row beyond its end")


def compare(before, after):
    summary = {"entries": [], "notes": [], "files": [], "same files": 0, "same rows": 0, "rows": 0}
    for name, old_path, new_path in file_pairs(before, after):
        same = file_bytes(old_path) == file_bytes(new_path)
        old, new = read_model(old_path), read_model(new_path)
        summary["entries"] += [dict(item, file=name) for item in model_entries(old, new)]
        summary["notes"] += [note for note in (window_note(name, old, new),) if note]
        summary["files"].append(name)
        summary["same files"] += same
        equal, total = equal_rows(old, new)
        summary["same rows"] += equal
        summary["rows"] += total
    return summary


# Main

def main(argv):
    if len(argv) != 3 or any(word.startswith("-") for word in argv[1:]):
        print("usage: compare.py BEFORE AFTER (two folders of .ibs files, or two .ibs files)", file=sys.stderr)
        return 2
    try:
        summary = compare(argv[1], argv[2])
    except BenchError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    entries = summary["entries"]
    for note in [NOTE] + summary["notes"]:
        print(f"note: {note}")
    for name in summary["files"]:
        for kind in KINDS:
            chosen = worst([item for item in entries if item["file"] == name and item["kind"] == kind])
            print(f"{name}: {kind} ratio = {chosen['ratio']:.4g} at {chosen['where']}")
    for kind in KINDS:
        chosen = worst([item for item in entries if item["kind"] == kind])
        print(f"worst {kind} ratio = {chosen['ratio']:.4g} in {chosen['file']} at {chosen['where']}")
    print(f"byte-equal files = {summary['same files']} of {len(summary['files'])}")
    print(f"byte-equal table rows = {summary['same rows']} of {summary['rows']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
