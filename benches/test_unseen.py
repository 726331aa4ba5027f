import contextlib
import io
import json
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables
import unseen
from tables import BenchError

VDDIO = 3.3
LIMITS = {"vddio": (3.0, 3.6), "temperature": (0.0, 85.0)}
ROWS = {
    "pulldown": ["-3.3 -66m NA NA", "0 0 NA NA", "1.0 20m NA NA", "3.3 66m NA NA", "6.6 132m NA NA"],
    "pullup": ["-3.3 99m NA NA", "0 0 NA NA", "1.0 -30m NA NA", "6.6 -198m NA NA"],
    "gnd_clamp": ["-3.3 -5.6m NA NA", "-1.0 -1m NA NA", "3.3 7.6m NA NA"],
    "power_clamp": ["-3.3 6.6m NA NA", "-1.0 2m NA NA", "0 0 NA NA"],
}


NOTES = "[Notes] V-T tables start at the 50 % point of a\n        100 ps OUT edge.\n"
C_COMP = "C_comp 1.6p NA NA\n"
RAMP = "[Ramp]\n| variable typ min max\ndV/dt_r 1.2/600p NA NA\ndV/dt_f 1.5/1.2n NA NA\nR_load = 50\n"

# V-T tables after a 100 ps OUT edge in a 10 ns half window: into VSSIO from 0 to 2 V, into VDDIO from 0.8 V
# to VDDIO, each rising in 1 ns and falling in 2 ns after a 1 ns delay
EDGE_TIME = 100e-12
HALF = 10e-9
WAVE_ROWS = {
    ("rising", "vssio"): [(0.0, 0.0), (1e-9, 0.0), (2e-9, 2.0), (10e-9, 2.0)],
    ("falling", "vssio"): [(0.0, 2.0), (1e-9, 2.0), (3e-9, 0.0), (10e-9, 0.0)],
    ("rising", "vddio"): [(0.0, 0.8), (1e-9, 0.8), (2e-9, 3.3), (10e-9, 3.3)],
    ("falling", "vddio"): [(0.0, 3.3), (1e-9, 3.3), (3e-9, 0.8), (10e-9, 0.8)],
}


def wave_text(edge, fixture, rows, vddio=VDDIO):
    v_fixture = 0 if fixture == "vssio" else vddio
    return (f"[{edge.title()} Waveform]\nR_fixture = 50\nV_fixture = {v_fixture}\n| time V(typ) V(min) V(max)\n"
            + "".join(f"{moment:g} {voltage:g} NA NA\n" for moment, voltage in rows))


def waves_text(vddio=VDDIO, wave_rows=None):
    written = {**WAVE_ROWS, **(wave_rows or {})}
    return "".join(wave_text(edge, fixture, rows, vddio) for (edge, fixture), rows in written.items())


def model_text(vddio=VDDIO, temperature=25, rows=None, notes=NOTES, c_comp=C_COMP, ramp=RAMP, waves=None):
    written = dict(ROWS, **(rows or {}))
    text = (f"[IBIS Ver] 5.1\n{notes}[Component] gpiov2\n[Model] gpiov2_strong_fast\nModel_type 3-state\n"
            f"{c_comp}[Voltage Range] {vddio} NA NA\n[Temperature Range] {temperature} NA NA\n")
    for table in tables.TABLES:
        text += tables.TITLES[table] + "\n| voltage typ min max\n" + "\n".join(written[table]) + "\n"
    text += ramp + (waves_text(vddio) if waves is None else waves)
    return text + "[End]\n"


def direct(fixture, wave_rows=None, high=None):
    # The direct run through both edges of the V-T tables, timed from each OUT edge's 50 % point
    written = {**WAVE_ROWS, **(wave_rows or {})}
    rising, falling = written[("rising", fixture)], written[("falling", fixture)]
    zero = tables.edge_zero("rising", EDGE_TIME, HALF)
    points = [(0.0, rising[0][1])] + [(zero + moment, voltage) for moment, voltage in rising]
    points += [(zero + HALF + moment, voltage) for moment, voltage in falling[1:]]
    return tables.Transient([moment for moment, _ in points], [voltage for _, voltage in points],
                            rising[-1][1] if high is None else high)


# Synthetic ramps, straight lines so that interpolation is exact

def off_current(pad):
    return 2e-3 * pad + 1e-3


def ramps(vddio=VDDIO, start=-3.3, stop=6.6, count=100):
    pads = [start + (stop - start) * index / count for index in range(count + 1)]
    return {
        "off": (pads, [off_current(pad) for pad in pads]),
        "low": (pads, [off_current(pad) + 0.02 * pad for pad in pads]),
        "high": (pads, [off_current(pad) - 0.03 * (vddio - pad) for pad in pads]),
    }


def raw_text(rows, names=("time", "v(pad)", "i(vpad)")):
    lines = ["Title: ramps", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def analysis_lines(*temperatures):
    return "".join(f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000\n" for value in temperatures)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.base = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.base, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def manifest(self, data, name="manifest.json"):
        return self.write(name, data if isinstance(data, str) else json.dumps(data))


def good_manifest(points=None):
    return {
        "range": {"vddio": [3.0, 3.6], "temperature": [0.0, 85.0]},
        "training": [[3.0, 0.0], [3.6, 85.0]],
        "points": points if points is not None else [{"vddio": 3.3, "temperature": 25.0, "model": "unseen_0.ibs"}],
    }


class Distance(unittest.TestCase):
    training = [(3.0, 0.0)]

    def spacing(self, point):
        return unseen.nearest(point, self.training, LIMITS)[0]

    def test_vddio_axis(self):
        self.assertLess(self.spacing((3.0599, 0.0)), unseen.NEAR)
        self.assertGreater(self.spacing((3.0601, 0.0)), unseen.NEAR)

    def test_temperature_axis(self):
        self.assertLess(self.spacing((3.0, 8.49)), unseen.NEAR)
        self.assertGreater(self.spacing((3.0, 8.51)), unseen.NEAR)

    def test_both_axes(self):
        self.assertAlmostEqual(self.spacing((3.06, 8.5)), 2 ** 0.5 * 0.1)

    def test_nearest_in_both_orders(self):
        for training in ([(3.0, 0.0), (3.6, 85.0)], [(3.6, 85.0), (3.0, 0.0)]):
            with self.subTest(training=training):
                spacing, other = unseen.nearest((3.5, 80.0), training, LIMITS)
                self.assertEqual(other, (3.6, 85.0))
                self.assertAlmostEqual(spacing, ((0.1 / 0.6) ** 2 + (5 / 85) ** 2) ** 0.5)


class Manifest(Files):
    def setUp(self):
        super().setUp()
        self.write("unseen_0.ibs", model_text())

    def read(self, data):
        return unseen.read_manifest(self.manifest(data), self.base)

    def assertFails(self, data, text):
        with self.assertRaises(BenchError) as caught:
            self.read(data)
        self.assertIn(text, str(caught.exception))

    def test_good(self):
        manifest = self.read(good_manifest())
        self.assertEqual(manifest["range"], LIMITS)
        self.assertEqual(manifest["training"], [(3.0, 0.0), (3.6, 85.0)])
        point = manifest["points"][0]
        self.assertEqual((point["index"], point["vddio"], point["temperature"]), (0, 3.3, 25.0))
        self.assertEqual(point["model"], os.path.join(self.base, "unseen_0.ibs"))

    def test_missing_file(self):
        with self.assertRaises(BenchError):
            unseen.read_manifest(os.path.join(self.base, "none.json"), self.base)

    def test_garbled(self):
        self.assertFails("{\"range\": ", "not JSON")
        self.assertFails("[]", "not a JSON object")

    def test_missing_keys(self):
        for key in ("range", "training", "points"):
            with self.subTest(key=key):
                data = good_manifest()
                del data[key]
                self.assertFails(data, repr(key))
        for axis in ("vddio", "temperature"):
            with self.subTest(axis=axis):
                data = good_manifest()
                del data["range"][axis]
                self.assertFails(data, repr(axis))
        for key in ("vddio", "temperature", "model"):
            with self.subTest(point_key=key):
                data = good_manifest()
                del data["points"][0][key]
                self.assertFails(data, repr(key))

    def test_wrong_types(self):
        cases = {
            "range": ("range", [3.0, 3.6]),
            "range.vddio": ("range", {"vddio": "3.0..3.6", "temperature": [0, 85]}),
            "range.vddio[1]": ("range", {"vddio": [3.0, True], "temperature": [0, 85]}),
            "range.temperature": ("range", {"vddio": [3.0, 3.6], "temperature": [0, 40, 85]}),
            "training": ("training", {"a": [3.0, 0.0]}),
            "training[1]": ("training", [[3.0, 0.0], [3.6]]),
            "training[0][0]": ("training", [["3.0", 0.0]]),
            "points[0]": ("points", [[3.3, 25.0, "unseen_0.ibs"]]),
            "points[0].vddio": ("points", [{"vddio": "3.3", "temperature": 25.0, "model": "unseen_0.ibs"}]),
            "points[0].temperature": ("points", [{"vddio": 3.3, "temperature": None, "model": "unseen_0.ibs"}]),
            "points[0].model": ("points", [{"vddio": 3.3, "temperature": 25.0, "model": 7}]),
        }
        for text, (key, value) in cases.items():
            with self.subTest(text=text):
                data = good_manifest()
                data[key] = value
                self.assertFails(data, text)

    def test_not_finite(self):
        text = json.dumps(good_manifest()).replace("25.0", "NaN")
        self.assertFails(text, "not a finite number")

    def test_range_reversed(self):
        data = good_manifest()
        data["range"]["temperature"] = [85.0, 0.0]
        self.assertFails(data, "not upwards")
        data = good_manifest()
        data["range"]["vddio"] = [0.0, 3.6]
        data["training"] = [[1.0, 0.0]]
        self.assertFails(data, "not above 0")

    def test_outside_range(self):
        data = good_manifest([{"vddio": 3.61, "temperature": 25.0, "model": "unseen_0.ibs"}])
        self.assertFails(data, "points[0] has vddio 3.61")
        data = good_manifest()
        data["training"].append([3.3, -0.5])
        self.assertFails(data, "training[2] has temperature -0.5")

    def test_model_missing(self):
        self.assertFails(good_manifest([{"vddio": 3.3, "temperature": 25.0, "model": "unseen_9.ibs"}]),
                         "unseen_9.ibs: no such file")
        self.assertFails(good_manifest([{"vddio": 3.3, "temperature": 25.0, "model": ""}]), "not a file name")

    def test_empty_lists(self):
        self.assertFails(good_manifest([]), "empty")
        data = good_manifest()
        data["training"] = []
        self.assertFails(data, "'training'")


class Models(Files):
    def point(self, text, vddio=VDDIO, temperature=25.0):
        return {"index": 0, "vddio": vddio, "temperature": temperature, "model": self.write("model.ibs", text),
                "name": "model.ibs"}

    def test_good(self):
        read = unseen.read_model(self.point(model_text()), LIMITS)
        self.assertEqual(read["tables"]["pulldown"][2], (1.0, 0.02))
        self.assertEqual(unseen.beyond_span(read["tables"], VDDIO), 0)

    def test_other_point(self):
        with self.assertRaises(BenchError):
            unseen.read_model(self.point(model_text(vddio=3.0)), LIMITS)
        with self.assertRaises(BenchError):
            unseen.read_model(self.point(model_text(temperature=85)), LIMITS)

    def test_rows_beyond_own_span_are_counted(self):
        text = model_text(vddio=3.0)
        read = unseen.read_model(self.point(text, vddio=3.0), LIMITS)
        self.assertEqual(unseen.beyond_span(read["tables"], 3.0), 7)

    def test_rows_beyond_range_fail(self):
        rows = dict(ROWS, pulldown=ROWS["pulldown"] + ["7.3 140m NA NA"])
        with self.assertRaises(BenchError):
            unseen.read_model(self.point(model_text(rows=rows)), LIMITS)

    def test_garbled(self):
        for text in ("", model_text().replace("[Pullup]", "[Pullout]"), model_text().replace("20m", "20x y")):
            with self.subTest(text=text[:40]):
                with self.assertRaises(BenchError):
                    unseen.read_model(self.point(text), LIMITS)


class Conversion(unittest.TestCase):
    def setUp(self):
        self.reference = unseen.Reference(ramps(), VDDIO)

    def test_pulldown(self):
        self.assertAlmostEqual(self.reference.value("pulldown", 1.0), 0.02)
        self.assertAlmostEqual(self.reference.value("pulldown", -2.0), -0.04)

    def test_pullup_on_vddio_less_pad(self):
        self.assertAlmostEqual(self.reference.value("pullup", 1.0), -0.03)
        self.assertAlmostEqual(self.reference.value("pullup", -3.3), 0.099)

    def test_gnd_clamp(self):
        self.assertAlmostEqual(self.reference.value("gnd_clamp", -1.0), off_current(-1.0))
        self.assertAlmostEqual(self.reference.value("gnd_clamp", 2.0), off_current(2.0))

    def test_gnd_clamp_above_vddio_reads_at_vddio(self):
        for voltage in (3.31, 4.0, 6.6):
            with self.subTest(voltage=voltage):
                self.assertAlmostEqual(self.reference.value("gnd_clamp", voltage), off_current(VDDIO))

    def test_power_clamp(self):
        self.assertAlmostEqual(self.reference.value("power_clamp", -1.0), off_current(4.3) - off_current(VDDIO))
        self.assertAlmostEqual(self.reference.value("power_clamp", 0.0), 0.0)

    def test_full_scales(self):
        rows = [(0.0, 0.0), (1.0, 0.0)]
        self.assertAlmostEqual(self.reference.full_scale("pulldown", rows), 0.02 * VDDIO)
        self.assertAlmostEqual(self.reference.full_scale("pullup", rows), 0.03 * VDDIO)
        self.assertAlmostEqual(self.reference.full_scale("gnd_clamp", rows), abs(off_current(-1.0)))
        self.assertAlmostEqual(self.reference.full_scale("power_clamp", rows), 2e-3)

    def test_interpolation_between_points(self):
        ramp = ([0.0, 1.0, 2.0], [0.0, 1.0, 4.0])
        self.assertAlmostEqual(unseen.interpolate(ramp, 1.5), 2.5)
        self.assertEqual(unseen.interpolate(ramp, 0.0), 0.0)
        self.assertEqual(unseen.interpolate(ramp, 2.0), 4.0)

    def test_pad_outside_the_ramp(self):
        ramp = ([0.0, 1.0, 2.0], [0.0, 1.0, 4.0])
        for pad in (-0.001, 2.001):
            with self.subTest(pad=pad):
                with self.assertRaises(BenchError):
                    unseen.interpolate(ramp, pad)


class Comparison(unittest.TestCase):
    point = {"index": 0, "name": "unseen_0.ibs"}

    def compare(self, rows):
        model_tables = {table: [(0.0, 0.0)] for table in tables.TABLES}
        model_tables["pulldown"] = rows
        entries = unseen.compare(self.point, model_tables, unseen.Reference(ramps(), VDDIO))
        return [entry["ratio"] for entry in entries if entry["table"] == "pulldown"]

    def test_relative_side(self):
        # Reference 20 mA, full scale 66 mA: the bound is 1 mA
        under, over = self.compare([(1.0, 0.02 + 0.99e-3), (1.0, 0.02 + 1.01e-3)])
        self.assertLess(under, 1.0)
        self.assertGreater(over, 1.0)

    def test_floor_side(self):
        # Reference 0.2 mA, full scale 66 mA: the bound is 0.66 mA
        under, over = self.compare([(0.01, 0.2e-3 - 0.65e-3), (0.01, 0.2e-3 + 0.67e-3)])
        self.assertLess(under, 1.0)
        self.assertGreater(over, 1.0)

    def test_exact_rows(self):
        self.assertLess(max(self.compare([(1.0, 0.02), (-2.0, -0.04)])), 1e-9)

    def test_zero_full_scale(self):
        flat = {state: ([-3.3, 6.6], [0.0, 0.0]) for state in tables.STATES}
        model_tables = {table: [(0.0, 0.0)] for table in tables.TABLES}
        with self.assertRaises(BenchError):
            unseen.compare(self.point, model_tables, unseen.Reference(flat, VDDIO))

    def test_worst_in_both_orders(self):
        low = {"table": "pullup", "ratio": 0.5, "point": 0}
        high = {"table": "pullup", "ratio": 0.7, "point": 1}
        self.assertIs(unseen.worst([low, high]), high)
        self.assertIs(unseen.worst([high, low]), high)

    def test_worst_of_nothing(self):
        with self.assertRaises(BenchError):
            unseen.worst([])
        with self.assertRaises(BenchError):
            unseen.worst_by_table([{"table": "pulldown", "ratio": 0.1, "point": 0}])

    def test_penalties(self):
        entries = unseen.penalties({"index": 3})
        self.assertEqual([entry["table"] for entry in entries], list(tables.TABLES))
        self.assertTrue(all(entry["ratio"] == unseen.PENALTY for entry in entries))


class Ramps(Files):
    def raw(self, name, rows, names=("time", "v(pad)", "i(vpad)")):
        return self.write(name, raw_text(rows, names))

    def test_good(self):
        path = self.raw("off.raw", [(0, -1.0, 2e-3), (1e-6, 0.0, 0.0), (2e-6, 1.0, -3e-3)])
        pads, currents = unseen.read_ramp(path, -1.0, 1.0)
        self.assertEqual(pads, [-1.0, 0.0, 1.0])
        self.assertEqual(currents, [-2e-3, 0.0, 3e-3])

    def test_missing_or_garbled(self):
        with self.assertRaises(BenchError):
            unseen.read_ramp(os.path.join(self.base, "none.raw"), -1.0, 1.0)
        path = self.write("bad.raw", raw_text([(0, -1.0, 2e-3), (1e-6, 1.0, 0.0)]).replace("0.002", "0.002x"))
        with self.assertRaises(BenchError):
            unseen.read_ramp(path, -1.0, 1.0)
        path = self.raw("short.raw", [(0, -1.0, 2e-3)])
        with self.assertRaises(BenchError):
            unseen.read_ramp(path, -1.0, 1.0)

    def test_missing_vector(self):
        path = self.raw("off.raw", [(0, -1.0, 0.0), (1e-6, 1.0, 0.0)], ("time", "v(pad)", "v(out)"))
        with self.assertRaises(BenchError):
            unseen.read_ramp(path, -1.0, 1.0)

    def test_pad_must_rise(self):
        path = self.raw("off.raw", [(0, -1.0, 0.0), (1e-6, 0.5, 0.0), (2e-6, 0.5, 0.0), (3e-6, 1.0, 0.0)])
        with self.assertRaises(BenchError):
            unseen.read_ramp(path, -1.0, 1.0)

    def test_ramp_that_stops_short(self):
        path = self.raw("off.raw", [(0, -1.0, 0.0), (1e-6, 0.0, 0.0), (2e-6, 0.99, 0.0)])
        with self.assertRaises(BenchError):
            unseen.read_ramp(path, -1.0, 1.0)
        with self.assertRaises(BenchError):
            unseen.read_ramp(path, -1.01, 0.99)

    def test_temperature_of_each_analysis(self):
        unseen.check_temperature("log", analysis_lines(-40, -40, -40).splitlines(), -40.0)
        for text in (analysis_lines(-40, -40), analysis_lines(-40, -40, -40, -40),
                     analysis_lines(-40, 25, -40), analysis_lines(-40, -40).replace("-40.000000", "x", 1)
                     + analysis_lines(-40)):
            with self.subTest(text=text):
                with self.assertRaises(BenchError):
                    unseen.check_temperature("log", text.splitlines(), -40.0)

    def test_temperature_limit(self):
        unseen.check_temperature("log", analysis_lines(-40.0009, -40, -40).splitlines(), -40.0)
        with self.assertRaises(BenchError):
            unseen.check_temperature("log", analysis_lines(-40.0011, -40, -40).splitlines(), -40.0)

    def test_log_errors(self):
        for state in tables.STATES:
            self.raw(f"run/{state}.raw", [(0, -1.0, 0.0), (1e-6, 1.0, 0.0)])
        log = self.write("run/ramps.log", analysis_lines(25, 25, 25))
        self.assertEqual(set(unseen.read_ramps(os.path.dirname(log), log, -1.0, 1.0, 25.0)), set(tables.STATES))
        log = self.write("run/ramps.log", analysis_lines(25, 25, 25) + "Error: no such vector\n")
        with self.assertRaises(BenchError):
            unseen.read_ramps(os.path.dirname(log), log, -1.0, 1.0, 25.0)
        with self.assertRaises(BenchError):
            unseen.read_ramps(self.base, os.path.join(self.base, "none.log"), -1.0, 1.0, 25.0)


class Deck(unittest.TestCase):
    def setUp(self):
        self.text = unseen.ramp_deck("/h/header.spice", "/n/pad.spice", "xpad a b c sky130_fd_io__top_gpiov2",
                                     1.84, 1.8, -31.75, -1.84, 3.68)
        self.lines = self.text.splitlines()

    def test_includes_and_supplies(self):
        index = self.lines.index
        self.assertLess(index(".include /h/header.spice"), index(f".include {tables.clamp_fix()}"))
        self.assertLess(index(f".include {tables.clamp_fix()}"), index(".include /n/pad.spice"))
        self.assertIn("vddio vddio 0 1.84", self.lines)
        self.assertIn("vccd vccd 0 1.8", self.lines)

    def test_ramp_points(self):
        self.assertIn("vpad pad 0 pwl(0 -1.84 0.000552 3.68)", self.lines)
        trans = [line for line in self.lines if line.startswith("tran ")]
        self.assertEqual(trans, ["tran 1e-06 0.000552 0 1e-06"] * 3)

    def test_temperature_override(self):
        self.assertIn("option temp = -31.75", self.lines)
        self.assertLess(self.lines.index("option temp = -31.75"), self.lines.index(".control") + 3)
        first = next(index for index, line in enumerate(self.lines) if line.startswith("tran "))
        self.assertLess(self.lines.index("option temp = -31.75"), first)

    def test_three_states(self):
        kept = [line for line in self.lines if line.startswith(("alter", "write"))]
        self.assertEqual(kept, [
            "alter voe_n dc = 1.8", "alter vout dc = 0", "write off.raw v(pad) i(vpad)",
            "alter voe_n dc = 0", "alter vout dc = 0", "write low.raw v(pad) i(vpad)",
            "alter voe_n dc = 0", "alter vout dc = 1.8", "write high.raw v(pad) i(vpad)",
        ])

    def test_span(self):
        model_tables = {table: [(voltage, 0.0) for voltage in (-3.3, 0.0)] for table in tables.TABLES}
        self.assertEqual(unseen.ramp_span(model_tables, 3.3), (-3.3, 6.6))
        model_tables["pullup"].append((-3.6, 0.0))
        model_tables["gnd_clamp"].append((7.0, 0.0))
        self.assertEqual(unseen.ramp_span(model_tables, 3.3), (-3.3, 6.9))
        model_tables["pulldown"].append((-3.5, 0.0))
        self.assertEqual(unseen.ramp_span(model_tables, 3.3), (-3.5, 6.9))
        small = {table: [(0.0, 0.0)] for table in tables.TABLES}
        self.assertEqual(unseen.ramp_span(small, 0.8), (-1.0, 1.8))


POINT = {"index": 0, "vddio": VDDIO, "temperature": 25.0, "name": "unseen_0.ibs"}
LEAST = tables.VOLTAGE_MATCH * VDDIO
FAST = [(0.0, 0.0), (20e-12, 2.0), (HALF, 2.0)]


def shifted(rows, delay):
    return [rows[0]] + [(moment + delay, voltage) for moment, voltage in rows[1:-1]] + [rows[-1]]


def crossing_entries(rows, transient=None, edge="rising", fixture="vssio"):
    transient = transient or direct(fixture)
    zero = tables.edge_zero(edge, EDGE_TIME, HALF)
    entries = unseen.crossing_entries(POINT, edge, fixture, rows, transient, zero, HALF, LEAST)
    return {entry["at"]: entry for entry in entries}


class WholeModels(Files):
    def point(self, text):
        return {"index": 0, "vddio": VDDIO, "temperature": 25.0, "model": self.write("model.ibs", text),
                "name": "model.ibs"}

    def assertFails(self, text, message):
        with self.assertRaisesRegex(BenchError, message):
            unseen.read_model(self.point(text), LIMITS)

    def test_good(self):
        model = unseen.read_model(self.point(model_text()), LIMITS)
        self.assertEqual(set(model["found"]), {(edge, fixture) for edge in tables.EDGES for fixture in tables.FIXTURES})
        self.assertEqual(model["found"][("falling", "vddio")]["rows"][2], (3e-9, 0.8))
        self.assertAlmostEqual(model["ramp"]["rising"], 2e9)
        self.assertEqual((model["c_comp"], model["edge"], model["half"]), (1.6e-12, 100e-12, 10e-9))

    def test_missing_parts(self):
        self.assertFails(model_text(ramp=""), "no \\[Ramp\\]")
        self.assertFails(model_text(c_comp=""), "no C_comp")
        self.assertFails(model_text(notes="[Notes] Typ column at tt.\n"), "do not give the OUT edge")
        self.assertFails(model_text(waves=""), "no V-T tables")
        written = dict(WAVE_ROWS)
        del written[("falling", "vddio")]
        waves = "".join(wave_text(edge, fixture, rows) for (edge, fixture), rows in written.items())
        self.assertFails(model_text(waves=waves), "no \\[Falling Waveform\\] with V_fixture = 3.3")

    def test_tables_end_together(self):
        rows = WAVE_ROWS[("falling", "vddio")][:-1] + [(9e-9, 0.8)]
        self.assertFails(model_text(waves=waves_text(wave_rows={("falling", "vddio"): rows})), "ends at 9e-09 s")

    def test_tables_start_at_the_edge(self):
        # 10 fs is one part in a million of the 10 ns half window
        for start, good in ((0.9e-14, True), (1.1e-14, False)):
            with self.subTest(start=start):
                rows = [(start, 0.0)] + WAVE_ROWS[("rising", "vssio")][1:]
                text = model_text(waves=waves_text(wave_rows={("rising", "vssio"): rows}))
                if good:
                    unseen.read_model(self.point(text), LIMITS)
                else:
                    self.assertFails(text, "not at the OUT edge's 50 % point")

    def test_fixtures_of_the_point(self):
        self.assertFails(model_text(waves=waves_text(vddio=3.0)), "V_fixture 3")
        self.assertFails(model_text(ramp=RAMP.replace("R_load = 50", "R_load = 40")), "R_load 40")
        self.assertFails(model_text().replace("Model_type 3-state", "Model_type Open_sink"), "no fixture to VSSIO")


class Crossings(unittest.TestCase):
    def test_rising_hand_calculation(self):
        # direct 20, 50 and 80 % at 1.2, 1.5 and 1.8 ns: a table 70 ps late misses by 70 ps against 60, 75, 90 ps
        entries = crossing_entries(shifted(WAVE_ROWS[("rising", "vssio")], 70e-12))
        self.assertAlmostEqual(entries[0.5]["reference"], 1.5e-9, delta=1e-21)
        self.assertAlmostEqual(entries[0.5]["model"], 1.57e-9, delta=1e-21)
        for fraction, bound in ((0.2, 60e-12), (0.5, 75e-12), (0.8, 90e-12)):
            with self.subTest(fraction=fraction):
                self.assertAlmostEqual(entries[fraction]["bound"], bound, delta=1e-24)
                self.assertAlmostEqual(entries[fraction]["error"], 70e-12, delta=1e-21)
                self.assertAlmostEqual(entries[fraction]["ratio"], 70e-12 / bound, places=6)

    def test_falling_hand_calculation(self):
        # direct 20, 50 and 80 % at 1.4, 2 and 2.6 ns after the falling edge's own zero, into either fixture
        for fixture in tables.FIXTURES:
            with self.subTest(fixture=fixture):
                rows = shifted(WAVE_ROWS[("falling", fixture)], -50e-12)
                entries = crossing_entries(rows, edge="falling", fixture=fixture)
                self.assertAlmostEqual(entries[0.2]["reference"], 1.4e-9, delta=1e-21)
                for fraction, bound in ((0.2, 70e-12), (0.5, 100e-12), (0.8, 130e-12)):
                    self.assertAlmostEqual(entries[fraction]["ratio"], 50e-12 / bound, places=6)

    def test_relative_bound(self):
        for delay, inside in ((74.9e-12, True), (75.1e-12, False), (-74.9e-12, True), (-75.1e-12, False)):
            with self.subTest(delay=delay):
                ratio = crossing_entries(shifted(WAVE_ROWS[("rising", "vssio")], delay))[0.5]["ratio"]
                self.assertEqual(ratio < 1, inside)

    def test_floor_bound(self):
        # a 20 ps edge crosses 50 % at 10 ps, where 5 % is 0.5 ps and the 2 ps floor holds
        transient = direct("vssio", {("rising", "vssio"): FAST})
        for delay, inside in ((1.99e-12, True), (2.01e-12, False)):
            with self.subTest(delay=delay):
                rows = [(0.0, 0.0), (delay, 0.0), (20e-12 + delay, 2.0), (HALF, 2.0)]
                entry = crossing_entries(rows, transient)[0.5]
                self.assertEqual(entry["bound"], 2e-12)
                self.assertAlmostEqual(entry["ratio"], delay / 2e-12, places=6)
                self.assertEqual(entry["ratio"] < 1, inside)

    def test_own_levels(self):
        # a table a tenth of the height with the same timing crosses at the same times
        rows = [(moment, voltage / 10) for moment, voltage in WAVE_ROWS[("rising", "vssio")]]
        self.assertLess(max(entry["ratio"] for entry in crossing_entries(rows).values()), 1e-6)

    def test_table_that_never_moves(self):
        for height, moves in ((0.99 * LEAST, False), (1.01 * LEAST, True)):
            with self.subTest(height=height):
                rows = [(0.0, 0.0), (1e-9, 0.0), (2e-9, height), (HALF, height)]
                entries = crossing_entries(rows)
                for fraction, entry in entries.items():
                    if moves:
                        self.assertLess(entry["ratio"], 1e-6)
                        self.assertNotIn("note", entry)
                    else:
                        self.assertEqual(entry["ratio"], unseen.PENALTY)
                        self.assertIsNone(entry["model"])
                        self.assertIn(f"[Rising Waveform] into VSSIO: the model never crosses {fraction * 100:g} %",
                                      entry["note"])

    def test_direct_run_that_never_moves(self):
        flat = [(0.0, 0.0), (HALF, 0.0)]
        transient = direct("vssio", {("rising", "vssio"): flat, ("falling", "vssio"): flat}, high=2.0)
        entries = crossing_entries(WAVE_ROWS[("rising", "vssio")], transient)
        self.assertTrue(all(entry["ratio"] == unseen.PENALTY for entry in entries.values()))
        self.assertIn("point 0 (3.3 V, 25 C), [Rising Waveform] into VSSIO: the direct run never crosses 50 %",
                      entries[0.5]["note"])


def best_shift(moment, voltage, transient=None, edge="rising", fixture="vssio"):
    transient = transient or direct(fixture)
    zero = tables.edge_zero(edge, EDGE_TIME, HALF)
    return unseen.best_shift(transient, zero, moment, voltage, HALF, tables.fixture_voltage(fixture, VDDIO),
                             abs(transient.swing))


class RowShifts(unittest.TestCase):
    def test_hand_calculation(self):
        # 1 V at 1.5 ns, rising 2 V/ns: a shift of up to 75 ps reaches 1.15 V, 50 mV short of a 1.2 V row,
        # where the bound is 5 % of 1.15 V
        value, shift, reference = best_shift(1.5e-9, 1.2)
        self.assertAlmostEqual(value, 0.05 / 0.0575, places=9)
        self.assertAlmostEqual(shift, 75e-12, delta=1e-21)
        self.assertAlmostEqual(reference, 1.15, places=9)

        zero = tables.edge_zero("rising", EDGE_TIME, HALF)
        entry, = unseen.row_entries(POINT, "rising", "vssio", [(1.5e-9, 1.2)], direct("vssio"), zero, HALF, 0.0, 2.0)
        self.assertEqual(entry["figure"], "rising_vssio_rows")
        self.assertAlmostEqual(entry["error"], 0.05, places=9)
        self.assertAlmostEqual(entry["bound"], 0.0575, places=9)

    def test_least_at_either_end(self):
        cases = [
            ("rising", 1.5e-9, 0.8, -75e-12, 0.85, 0.05 / 0.0425),
            ("rising", 1.5e-9, 1.2, 75e-12, 1.15, 0.05 / 0.0575),
            ("falling", 2e-9, 0.5, 100e-12, 0.9, 0.4 / 0.045),
            ("falling", 2e-9, 1.5, -100e-12, 1.1, 0.4 / 0.055),
        ]
        for edge, moment, voltage, expected_shift, expected_reference, expected in cases:
            with self.subTest(edge=edge, voltage=voltage):
                value, shift, reference = best_shift(moment, voltage, edge=edge)
                self.assertAlmostEqual(value, expected, places=9)
                self.assertAlmostEqual(shift, expected_shift, delta=1e-21)
                self.assertAlmostEqual(reference, expected_reference, places=9)

    def test_least_at_a_solver_point_inside(self):
        # a peak of 1.2 V at 1.5 ns, with 1.02 and 1.155 V at the ends of the 75 ps window
        peak = [(0.0, 0.0), (1e-9, 0.0), (1.5e-9, 1.2), (2e-9, 0.9), (HALF, 0.9)]
        value, shift, reference = best_shift(1.5e-9, 1.5, direct("vssio", {("rising", "vssio"): peak}))
        self.assertAlmostEqual(value, 0.3 / 0.06, places=9)
        self.assertEqual((shift, reference), (0.0, 1.2))

    def test_nearest_of_two_hits(self):
        # 1.17 V lies on both sides of a 1.2 V peak at 1.5 ns, and the hit nearer the row is kept
        steep_rise = [(0.0, 0.0), (1e-9, 0.0), (1.5e-9, 1.2), (2e-9, 0.9), (HALF, 0.9)]
        steep_fall = [(0.0, 0.0), (1e-9, 0.9), (1.5e-9, 1.2), (1.6e-9, 0.0), (HALF, 0.0)]
        for rows, expected in ((steep_rise, -12.5e-12), (steep_fall, 2.5e-12)):
            with self.subTest(expected=expected):
                transient = direct("vssio", {("rising", "vssio"): rows}, high=1.2)
                value, shift, reference = best_shift(1.5e-9, 1.17, transient)
                self.assertEqual(value, 0.0)
                self.assertAlmostEqual(shift, expected, delta=1e-20)
                self.assertEqual(reference, 1.17)

    def test_shift_limit(self):
        # past 75 ps the nearest the run comes is 1.15 or 0.85 V, 0.2 mV away
        for voltage, inside in ((1.0 + 2e9 * 74.9e-12, True), (1.0 + 2e9 * 75.1e-12, False),
                                (1.0 - 2e9 * 74.9e-12, True), (1.0 - 2e9 * 75.1e-12, False)):
            with self.subTest(voltage=voltage):
                value, shift, reference = best_shift(1.5e-9, voltage)
                if inside:
                    self.assertEqual(value, 0.0)
                    self.assertAlmostEqual(abs(shift), 74.9e-12, delta=1e-18)
                else:
                    self.assertAlmostEqual(value, 0.2e-3 / (0.05 * reference), places=6)
                    self.assertAlmostEqual(reference, 1.15 if voltage > 1 else 0.85, places=9)
                    self.assertAlmostEqual(abs(shift), 75e-12, delta=1e-21)

    def test_shift_floor(self):
        # 1 V at 10 ps on a 20 ps edge: 5 % of 10 ps is 0.5 ps, so the 2 ps floor reaches 0.8 to 1.2 V
        transient = direct("vssio", {("rising", "vssio"): FAST})
        self.assertEqual(best_shift(10e-12, 1.199, transient)[0], 0.0)
        value, shift, reference = best_shift(10e-12, 1.201, transient)
        self.assertAlmostEqual(reference, 1.2, places=9)
        self.assertAlmostEqual(value, 0.001 / 0.06, places=6)
        self.assertAlmostEqual(shift, 2e-12, delta=1e-21)

    def test_relative_bound(self):
        # settled at 2 V: 5 % of it, 100 mV
        for voltage, inside in ((2.0999, True), (2.1001, False), (1.9001, True), (1.8999, False)):
            with self.subTest(voltage=voltage):
                value = best_shift(5e-9, voltage)[0]
                self.assertAlmostEqual(value, abs(voltage - 2.0) / 0.1, places=6)
                self.assertEqual(value < 1, inside)

    def test_floor_bound(self):
        # settled at 0 V: 1 % of the 2 V swing, 20 mV
        for voltage, inside in ((0.01999, True), (0.02001, False), (-0.01999, True), (-0.02001, False)):
            with self.subTest(voltage=voltage):
                value = best_shift(0.5e-9, voltage)[0]
                self.assertAlmostEqual(value, abs(voltage) / 0.02, places=6)
                self.assertEqual(value < 1, inside)

    def test_bound_across_the_fixture(self):
        # 0.8 V into 50 ohm to 3.3 V is 2.5 V across the fixture: 5 % of it is 125 mV, not 5 % of 0.8 V
        for voltage, inside in ((0.9249, True), (0.9251, False)):
            with self.subTest(voltage=voltage):
                value = best_shift(0.5e-9, voltage, fixture="vddio")[0]
                self.assertAlmostEqual(value, (voltage - 0.8) / 0.125, places=6)
                self.assertEqual(value < 1, inside)

    def test_shift_stays_in_the_half_window(self):
        # the pad falls through 1 V 50 ps after the rising table ends, inside the 500 ps shift of its last row
        quick = [(0.0, 2.0), (100e-12, 0.0), (HALF, 0.0)]
        transient = direct("vssio", {("falling", "vssio"): quick})
        value, shift, reference = best_shift(HALF, 1.0, transient)
        self.assertAlmostEqual(value, 1.0 / 0.1, places=9)
        self.assertEqual((shift, reference), (0.0, 2.0))


class Figures(Files):
    def figures(self, text=None, transients=None, capacitance=1.6e-12):
        path = self.write("model.ibs", text or model_text())
        point = {"index": 0, "vddio": VDDIO, "temperature": 25.0, "model": path, "name": "model.ibs"}
        model = unseen.read_model(point, LIMITS)
        transients = transients or {fixture: direct(fixture) for fixture in tables.FIXTURES}
        entries = unseen.wave_entries(point, model, transients, capacitance)
        return {figure: entry["ratio"] for figure, entry in unseen.worst_by_figure(entries).items()}, entries

    def test_model_that_matches(self):
        figures, entries = self.figures()
        self.assertEqual(list(figures), list(unseen.FIGURES))
        self.assertLess(max(figures.values()), 1e-9)
        counts = {figure: sum(1 for entry in entries if entry["figure"] == figure) for figure in unseen.FIGURES}
        self.assertEqual(counts["rising_vssio_crossing"], 3)
        self.assertEqual(counts["falling_vddio_rows"], 4)
        self.assertEqual(counts["c_comp"], 1)

    def test_rows_across_the_vddio_fixture(self):
        # 100 mV off a flat 0.8 V into 50 ohm to 3.3 V: the bound is 5 % of 2.5 V, 125 mV
        rows = [(0.0, 0.8), (0.5e-9, 0.9), (1e-9, 0.8), (2e-9, 3.3), (10e-9, 3.3)]
        figures, entries = self.figures(model_text(waves=waves_text(wave_rows={("rising", "vddio"): rows})))
        self.assertAlmostEqual(figures["rising_vddio_rows"], 0.1 / 0.125, places=9)
        entry = next(entry for entry in entries if entry["figure"] == "rising_vddio_rows" and entry["at"] == 0.5e-9)
        self.assertAlmostEqual(entry["bound"], 0.125, places=12)
        self.assertAlmostEqual(entry["error"], 0.1, places=12)

    def test_ramp_hand_calculation(self):
        # rising 1.2 V in 0.6 ns into VSSIO, 2 V/ns; falling 1.5 V in 1.2 ns into VDDIO, 1.25 V/ns. The rising
        # edge into VDDIO, 2.5 V/ns, must not be the one compared.
        figures, entries = self.figures(model_text(ramp=RAMP.replace("1.2/600p", "1.248/600p")))
        self.assertAlmostEqual(figures["ramp_rising"], 0.8, places=9)
        self.assertLess(figures["ramp_falling"], 1e-9)
        entry = next(entry for entry in entries if entry["figure"] == "ramp_rising")
        self.assertAlmostEqual(entry["reference"], 2e9, delta=1)
        self.assertAlmostEqual(entry["bound"], 1e8, delta=1)

    def test_ramps_swapped(self):
        ramp = RAMP.replace("1.2/600p", "RISING").replace("1.5/1.2n", "1.2/600p").replace("RISING", "1.5/1.2n")
        figures, _ = self.figures(model_text(ramp=ramp))
        self.assertAlmostEqual(figures["ramp_rising"], 0.75e9 / 1e8, places=6)
        self.assertAlmostEqual(figures["ramp_falling"], 0.75e9 / 0.0625e9, places=6)

    def test_ramp_bound(self):
        for rate, inside in (("2.0998/1n", True), ("2.1002/1n", False), ("1.9002/1n", True), ("1.8998/1n", False)):
            with self.subTest(rate=rate):
                figures, _ = self.figures(model_text(ramp=RAMP.replace("1.2/600p", rate)))
                self.assertEqual(figures["ramp_rising"] < 1, inside)

    def test_ramp_never_reached(self):
        # the pad settles at 2 V with OUT high, but the rising edge stops at 1.5 V, short of 80 %
        short = [(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.5), (HALF, 1.5)]
        falling = [(0.0, 1.5), (1e-9, 1.5), (3e-9, 0.0), (HALF, 0.0)]
        transients = {"vssio": direct("vssio", {("rising", "vssio"): short, ("falling", "vssio"): falling}, 2.0),
                      "vddio": direct("vddio")}
        figures, entries = self.figures(transients=transients)
        self.assertEqual(figures["ramp_rising"], unseen.PENALTY)
        note = next(entry["note"] for entry in entries if entry["figure"] == "ramp_rising")
        self.assertIn("[Ramp]: in the direct run the rising edge never crosses 80 %", note)

    def test_c_comp(self):
        figures, entries = self.figures(model_text(c_comp="C_comp 1.5p NA NA\n"))
        self.assertAlmostEqual(figures["c_comp"], 0.1 / 0.08, places=9)
        entry = next(entry for entry in entries if entry["figure"] == "c_comp")
        self.assertAlmostEqual(entry["error"], -0.1e-12, delta=1e-24)
        for written, inside in (("1.67984p", True), ("1.68016p", False), ("1.52016p", True), ("1.51984p", False)):
            with self.subTest(written=written):
                figures, _ = self.figures(model_text(c_comp=f"C_comp {written} NA NA\n"))
                self.assertEqual(figures["c_comp"] < 1, inside)

    def test_falling_table_under_rising(self):
        swapped = {("rising", "vssio"): WAVE_ROWS[("falling", "vssio")],
                   ("falling", "vssio"): WAVE_ROWS[("rising", "vssio")]}
        figures, _ = self.figures(model_text(waves=waves_text(wave_rows=swapped)))
        for edge in tables.EDGES:
            self.assertGreater(figures[f"{edge}_vssio_crossing"], 3)
            self.assertGreater(figures[f"{edge}_vssio_rows"], 10)
        self.assertLess(figures["rising_vddio_rows"], 1e-9)

    def test_no_swing(self):
        flat = [(0.0, 0.8), (HALF, 0.8)]
        transients = {"vssio": direct("vssio"),
                      "vddio": direct("vddio", {("rising", "vddio"): flat, ("falling", "vddio"): flat})}
        with self.assertRaisesRegex(BenchError, "no swing into the fixture to VDDIO"):
            self.figures(transients=transients)

    def test_worst_in_both_orders(self):
        low = {"figure": "c_comp", "ratio": 0.5, "point": 0}
        high = {"figure": "c_comp", "ratio": 0.7, "point": 1}
        others = [{"figure": figure, "ratio": 0.1, "point": 0} for figure in unseen.FIGURES if figure != "c_comp"]
        self.assertIs(unseen.worst_by_figure(others + [low, high])["c_comp"], high)
        self.assertIs(unseen.worst_by_figure([high, low] + others)["c_comp"], high)
        with self.assertRaises(BenchError):
            unseen.worst_by_figure(others)


class PointDecks(unittest.TestCase):
    arguments = ("/h/header.spice", "/n/pad.spice", "xpad a b c sky130_fd_io__top_gpiov2")

    def test_wave_deck(self):
        text = unseen.point_wave_deck(*self.arguments, 3.15, 1.8, 60.0, 50.0, "vddio", 100e-12, 10e-9)
        lines = text.splitlines()
        self.assertEqual(lines[lines.index(".control") + 1], "option temp = 60")
        self.assertLess(lines.index("option temp = 60"), lines.index("op"))
        self.assertIn("vddio vddio 0 3.15", lines)
        self.assertIn("vfixture fixture 0 3.15", lines)
        self.assertIn("rfixture pad fixture 50", lines)
        stop = tables.spice_number(tables.stop_time(100e-12, 10e-9))
        self.assertIn(f"tran 1e-11 {stop} 0 {tables.spice_number(tables.TMAX)}", lines)
        lines.remove("option temp = 60")
        same = tables.wave_deck(self.arguments[0], tables.clamp_fix(), *self.arguments[1:], 3.15, 1.8, 50.0, 3.15,
                                100e-12, 10e-9)
        self.assertEqual("\n".join(lines) + "\n", same)

        text = unseen.point_wave_deck(*self.arguments, 3.15, 1.8, -40.0, 50.0, "vssio", 100e-12, 10e-9)
        self.assertIn("vfixture fixture 0 0", text.splitlines())
        self.assertIn("option temp = -40", text.splitlines())

    def test_ac_deck(self):
        lines = unseen.point_ac_deck(*self.arguments, 3.15, 1.8, 60.0).splitlines()
        self.assertIn("vpad pad 0 dc 1.575 ac 1", lines)
        self.assertIn("voe_n oe_n 0 1.8", lines)
        self.assertEqual(lines[lines.index(".control") + 1], "option temp = 60")
        self.assertLess(lines.index("option temp = 60"), lines.index("ac lin 1 10000000 10000000"))

    def test_deck_without_control(self):
        with self.assertRaises(BenchError):
            unseen.at_temperature("* deck\n.end\n", 25.0)


class PointOutputs(Files):
    def wave(self, log, rows=((0.0, 0.0), (1e-9, 1.0), (2e-9, 2.0))):
        self.write("wave/wave.raw", raw_text(list(rows), ("time", "v(pad)")))
        return self.write("wave/wave.log", log)

    def read(self, log, temperature=60.0):
        return unseen.read_wave(os.path.dirname(log), log, 2e-9, temperature)

    def test_wave(self):
        transient = self.read(self.wave("pad_high = 2.1\n" + analysis_lines(60, 60)))
        self.assertEqual((transient.low, transient.high, transient.time[-1]), (0.0, 2.1, 2e-9))

    def test_wave_temperature(self):
        for text in (analysis_lines(60), analysis_lines(60, 60, 60), analysis_lines(25, 60), analysis_lines(60, 25)):
            with self.subTest(text=text):
                with self.assertRaises(BenchError):
                    self.read(self.wave("pad_high = 2.1\n" + text))

    def test_wave_missing_or_garbled(self):
        log = "pad_high = 2.1\n" + analysis_lines(60, 60)
        raw = raw_text([(0.0, 0.0), (1e-9, 1.0), (2e-9, 2.0)], ("time", "v(pad)"))
        cases = {
            "no_level": (analysis_lines(60, 60), raw),
            "garbled_level": ("pad_high = x\n" + analysis_lines(60, 60), raw),
            "error": ("pad_high = 2.1\nError: singular matrix\n" + analysis_lines(60, 60), raw),
            "short": (log, raw_text([(0.0, 0.0), (1e-9, 1.0)], ("time", "v(pad)"))),
            "garbled_raw": (log, raw.replace("1.0", "1.0x")),
            "no_raw": (log, None),
        }
        for name, (log_text, raw_text_of_case) in cases.items():
            with self.subTest(name=name):
                if raw_text_of_case is not None:
                    self.write(f"{name}/wave.raw", raw_text_of_case)
                with self.assertRaises(BenchError):
                    self.read(self.write(f"{name}/wave.log", log_text))
        with self.assertRaises(BenchError):
            self.read(os.path.join(self.base, "gone", "wave.log"))

    def test_capacitance(self):
        log = self.write("ac.log", "c_pad = 1.6e-12\n" + analysis_lines(60))
        self.assertEqual(unseen.read_ac(log, 60.0), 1.6e-12)
        for text in ("c_pad = 1.6e-12\n" + analysis_lines(25), "c_pad = 1.6e-12\n",
                     "c_pad = 1.6e-12\n" + analysis_lines(60, 60), "c_pad = nan\n" + analysis_lines(60),
                     analysis_lines(60)):
            with self.subTest(text=text):
                with self.assertRaises(BenchError):
                    unseen.read_ac(self.write("ac.log", text), 60.0)


class Histogram(unittest.TestCase):
    def test_bins(self):
        counts = unseen.bin_counts([0.0, 0.1, 0.1000001, 1.0, 1.1, 2.0, 2.0000001, 1000.0])
        self.assertEqual(len(counts), 21)
        expected = [0] * 21
        expected[0], expected[1], expected[9], expected[10], expected[19], expected[20] = 2, 1, 1, 1, 1, 2
        self.assertEqual(counts, expected)

    def test_edge_of_the_limit(self):
        counts = unseen.bin_counts([1.0, 1.0000001])
        self.assertEqual((counts[9], counts[10]), (1, 1))

    def test_escaped_and_repeatable(self):
        counts = unseen.bin_counts([0.05, 1.5, 3.0])
        text = unseen.histogram_svg("<a & b>", counts)
        self.assertIn("&lt;a &amp; b&gt;", text)
        self.assertNotIn("<a & b>", text)
        self.assertEqual(text, unseen.histogram_svg("<a & b>", counts))
        self.assertEqual(text.count("<rect"), 1 + 3)
        self.assertIn("&gt; 2", text)

    def test_empty(self):
        text = unseen.histogram_svg("none", unseen.bin_counts([]))
        self.assertEqual(text.count("<rect"), 1)


class Report(unittest.TestCase):
    def test_misses_only_above_the_limit(self):
        point = {"index": 0, "vddio": 3.3, "temperature": 25.0, "name": "a|b.ibs", "nearest": (3.0, 0.0),
                 "spacing": 0.58, "beyond": 0}
        entries = []
        for table in tables.TABLES:
            for voltage, ratio in ((1.0, 1.0), (2.0, 1.001)):
                entries.append({"point": 0, "table": table, "voltage": voltage, "model": 0.02, "reference": 0.019,
                                "error": 1e-3, "bound": 1e-3 / ratio, "ratio": ratio})
        checks = [{"point": 0, "figure": figure, "at": None, "model": 1.0, "reference": 1.0, "error": 0.0,
                   "bound": 0.05, "ratio": 0.0} for figure in unseen.FIGURES]
        text = unseen.report_text("m.json", {"points": [point]}, entries, checks)
        self.assertIn("a\\|b.ibs", text)
        self.assertEqual(text.count("| 0 | 3.3 V | 25 C | [Pullup] |"), 1)
        self.assertIn("| 0 | 3.3 V | 25 C | [Pullup] | 2 V |", text)
        self.assertIn("| [GND Clamp] | 2 | 1 | 1.001 | point 0, 2 V |", text)


class FigureReport(unittest.TestCase):
    def test_misses_with_their_units(self):
        point = {"index": 0, "vddio": 3.3, "temperature": 25.0, "name": "m.ibs", "nearest": (3.0, 0.0),
                 "spacing": 0.58, "beyond": 0}
        entries = [{"point": 0, "table": table, "voltage": 1.0, "model": 0.02, "reference": 0.02, "error": 0.0,
                    "bound": 1e-3, "ratio": 0.0} for table in tables.TABLES]
        checks = [{"point": 0, "figure": figure, "at": None, "model": 1.0, "reference": 1.0, "error": 0.0,
                   "bound": 0.05, "ratio": 0.0} for figure in unseen.FIGURES]
        checks += [
            {"point": 0, "figure": "rising_vssio_crossing", "at": 0.2, "model": 1.27e-9, "reference": 1.2e-9,
             "error": 70e-12, "bound": 60e-12, "ratio": 70 / 60},
            {"point": 0, "figure": "falling_vddio_rows", "at": 1.5e-9, "shift": -75e-12, "model": 1.3,
             "reference": 1.15, "error": 0.15, "bound": 0.0575, "ratio": 0.15 / 0.0575},
            {"point": 0, "figure": "falling_vddio_rows", "at": 2e-9, "shift": 0.0, "model": 1.0,
             "reference": 1.0, "error": 0.05, "bound": 0.05, "ratio": 1.0},
            {"point": 0, "figure": "rising_vddio_crossing", "at": 0.8, "model": None, "reference": 1.8e-9,
             "error": None, "bound": None, "ratio": unseen.PENALTY},
            {"point": 0, "figure": "ramp_rising", "at": None, "model": 2.5e9, "reference": 2e9, "error": 0.5e9,
             "bound": 0.1e9, "ratio": 5.0},
            {"point": 0, "figure": "c_comp", "at": None, "model": 0.62e-12, "reference": 0.58e-12, "error": 0.04e-12,
             "bound": 0.029e-12, "ratio": 0.04 / 0.029},
        ]
        text = unseen.report_text("m.json", {"points": [point]}, entries, checks)
        head = "| 0 | 3.3 V | 25 C |"
        self.assertIn(f"{head} [Rising Waveform] into VSSIO, crossings | 20 % | 1270 ps | 1200 ps | 70 ps | 60 ps "
                      "| 1.167 |", text)
        self.assertIn(f"{head} [Falling Waveform] into VDDIO, rows | 1.5 ns, shift -75 ps | 1.3 V | 1.15 V | 0.15 V "
                      "| 0.0575 V | 2.609 |", text)
        self.assertIn(f"{head} [Rising Waveform] into VDDIO, crossings | 80 % |  | 1800 ps | never crosses |  "
                      "| 1000 |", text)
        self.assertIn(f"{head} [Ramp] dV/dt_r |  | 2.5 V/ns | 2 V/ns | 0.5 V/ns | 0.1 V/ns | 5 |", text)
        self.assertIn(f"{head} C_comp |  | 620 fF | 580 fF | 40 fF | 29 fF | 1.379 |", text)
        self.assertNotIn("2 ns, shift 0 ps", text)
        self.assertIn("| `falling_vddio_rows_ratio` | 3 | 1 | 2.609 | point 0, 1.5 ns, shift -75 ps |", text)
        self.assertIn("| `c_comp_ratio` | 2 | 1 | 1.379 | point 0 |", text)

        # the histograms follow the misses
        misses = text.index("### Misses of the V-T tables")
        for figure in unseen.WAVE_FIGURES:
            self.assertGreater(text.index(f"](unseen_{figure}.svg)"), misses)

    def test_no_misses(self):
        point = {"index": 0, "vddio": 3.3, "temperature": 25.0, "name": "m.ibs", "nearest": (3.0, 0.0),
                 "spacing": 0.58, "beyond": 0}
        entries = [{"point": 0, "table": table, "voltage": 1.0, "model": 0.02, "reference": 0.02, "error": 0.0,
                    "bound": 1e-3, "ratio": 0.0} for table in tables.TABLES]
        checks = [{"point": 0, "figure": figure, "at": None, "model": 1.0, "reference": 1.0, "error": 0.0,
                   "bound": 0.05, "ratio": 1.0} for figure in unseen.FIGURES]
        self.assertIn("No figure misses.", unseen.report_text("m.json", {"points": [point]}, entries, checks))


class Main(Files):
    def setUp(self):
        super().setUp()
        ports = " ".join(port.lower() for port in tables.BIAS)
        self.environment = {
            "SIGNOFF_HEADER": self.write("header.spice", ".temp 25\n"),
            "SIGNOFF_NETLIST": self.write("pad.spice", f".subckt {tables.CELL} {ports}\n.ends\n"),
            "SIGNOFF_DIR": os.path.join(self.base, "runs"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_VDDIO": "3.3",
        }
        self.root = os.path.join(self.base, "root")
        self.write("unseen_0.ibs", model_text())
        self.write("unseen_1.ibs", model_text(vddio=3.03, temperature=3.0, rows={
            table: ["0 0 NA NA"] for table in tables.TABLES}))
        self.write("unseen_2.ibs", model_text(temperature=60.0, rows={"pulldown": ["1.0 25m NA NA"]}))

    def main(self, argv, environment=None, outcome=None):
        out, err = io.StringIO(), io.StringIO()
        runs = []

        def answer(run):
            if run.name == "wave":
                return direct(os.path.basename(run.folder).split("_")[1])
            return 1.6e-12 if run.name == "ac" else ramps()

        def run_all(given):
            runs.extend(given)
            if isinstance(outcome, Exception):
                raise outcome
            return [answer(run) for run in given]

        with mock.patch.dict(os.environ, environment or self.environment, clear=True), \
                mock.patch.object(tables, "run_all", side_effect=run_all), \
                mock.patch.object(os, "getcwd", return_value=self.base), \
                contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = unseen.main(argv, root=self.root)
        return code, out.getvalue(), err.getvalue(), runs

    def points(self):
        return [
            {"vddio": 3.3, "temperature": 25.0, "model": "unseen_0.ibs"},
            {"vddio": 3.03, "temperature": 3.0, "model": "unseen_1.ibs"},
            {"vddio": 3.3, "temperature": 60.0, "model": "unseen_2.ibs"},
        ]

    def test_usage(self):
        for argv in (["unseen.py"], ["unseen.py", "a.json", "b.json"], ["unseen.py", "-h"],
                     ["unseen.py", "--part", "iv"], ["unseen.py", "--part", "ramps", "a.json"],
                     ["unseen.py", "--part", "iv", "--part", "iv", "a.json"], ["unseen.py", "a.json", "--part", "iv"]):
            with self.subTest(argv=argv):
                self.assertEqual(self.main(argv)[0], 2)

    def test_each_part_alone(self):
        points = self.points()
        del points[1]
        path = self.manifest(good_manifest(points))
        code, out, err, runs = self.main(["unseen.py", "--part", "iv", path])
        self.assertEqual(code, 0, err)
        names = [line.split(" = ")[0] for line in out.splitlines()]
        self.assertEqual(names, [f"{table}_ratio" for table in tables.TABLES] + ["points"])
        self.assertEqual([run.name for run in runs], ["ramps"] * 2)
        with open(os.path.join(self.root, "build", "report", "unseen_iv.md")) as handle:
            report = handle.read()
        self.assertIn("## Summary", report)
        self.assertNotIn("crossings", report)

        code, out, err, runs = self.main(["unseen.py", "--part", "waveforms", path])
        self.assertEqual(code, 0, err)
        names = [line.split(" = ")[0] for line in out.splitlines()]
        self.assertEqual(names, [f"{figure}_ratio" for figure in unseen.FIGURES] + ["points"])
        self.assertEqual([run.name for run in runs], ["wave"] * 4 + ["ac"] * 2)
        with open(os.path.join(self.root, "build", "report", "unseen_waveforms.md")) as handle:
            report = handle.read()
        self.assertNotIn("## Summary", report)
        self.assertIn("crossings", report)
        self.assertFalse(os.path.exists(os.path.join(self.root, unseen.REPORT)))

    def test_figures_and_report(self):
        path = self.manifest(good_manifest(self.points()))
        code, out, err, runs = self.main(["unseen.py", path])
        self.assertEqual(code, 0, err)
        self.assertEqual(out.splitlines(), [
            "pulldown_ratio = 1000", "pullup_ratio = 1000", "gnd_clamp_ratio = 1000",
            "power_clamp_ratio = 1000",
            "rising_vssio_crossing_ratio = 1000", "rising_vssio_rows_ratio = 1000",
            "rising_vddio_crossing_ratio = 1000", "rising_vddio_rows_ratio = 1000",
            "falling_vssio_crossing_ratio = 1000", "falling_vssio_rows_ratio = 1000",
            "falling_vddio_crossing_ratio = 1000", "falling_vddio_rows_ratio = 1000",
            "ramp_rising_ratio = 1000", "ramp_falling_ratio = 1000", "c_comp_ratio = 1000",
            "points = 3",
        ])
        self.assertIn("point 1 (3.03 V, 3 C) lies", err)
        self.assertIn("unseen: 2 of 3 points simulated", err)
        ramp_runs = [run for run in runs if run.name == "ramps"]
        self.assertEqual([os.path.basename(run.folder) for run in ramp_runs], ["point0", "point2"])
        self.assertTrue(all(run.folder.startswith(self.environment["SIGNOFF_DIR"]) for run in runs))
        self.assertIn("option temp = 60", ramp_runs[1].text)
        self.assertEqual({run.name: run.keep for run in runs},
                         {"ramps": ("off.raw", "low.raw", "high.raw"), "wave": ("wave.raw",), "ac": ()})

        # Transients first, then the ramps and C_comp, each at its point's own temperature
        self.assertEqual([run.name for run in runs], ["wave"] * 4 + ["ramps"] * 2 + ["ac"] * 2)
        folders = [os.path.relpath(run.folder, self.environment["SIGNOFF_DIR"]) for run in runs]
        self.assertEqual(folders[:4], [os.path.join("point0", "wave_vssio"), os.path.join("point0", "wave_vddio"),
                                       os.path.join("point2", "wave_vssio"), os.path.join("point2", "wave_vddio")])
        self.assertEqual(folders[6:], [os.path.join("point0", "c_comp"), os.path.join("point2", "c_comp")])
        for run in runs[2:4] + runs[7:]:
            self.assertIn("option temp = 60", run.text.splitlines())

        with open(os.path.join(self.root, unseen.REPORT)) as handle:
            report = handle.read()
        self.assertIn("| 2 | 3.3 V | 60 C | [Pulldown] | 1 V |", report)
        self.assertIn("| 1 | 3.03 V | 3 C | [POWER Clamp] | all | too close to training |", report)
        self.assertNotIn("| 0 | 3.3 V | 25 C | [Pulldown]", report)
        for table in tables.TABLES:
            self.assertTrue(os.path.isfile(os.path.join(self.root, "build", "report", f"unseen_{table}.svg")))
        for figure in unseen.WAVE_FIGURES:
            self.assertTrue(os.path.isfile(os.path.join(self.root, "build", "report", f"unseen_{figure}.svg")))
        with open(os.path.join(self.root, "build", "report", "unseen_falling_vddio_crossing.svg")) as handle:
            histogram = handle.read()
        self.assertIn("[Falling Waveform] into VDDIO, crossings at 3 unseen points", histogram)
        self.assertEqual(histogram.count("<rect"), 1 + 2)
        self.assertIn(">6</text>", histogram)
        self.assertIn(">1</text>", histogram)
        self.assertIn("| `c_comp_ratio` | 2 | 1 | 1000 | point 1 |", report)
        self.assertIn("| 1 | 3.03 V | 3 C | [Rising Waveform] into VSSIO, rows | all | too close to training |",
                      report)

    def test_worst_of_the_compared_points(self):
        points = self.points()
        del points[1]
        code, out, err, _ = self.main(["unseen.py", self.manifest(good_manifest(points))])
        self.assertEqual(code, 0, err)
        figures = dict(line.split(" = ") for line in out.splitlines())
        self.assertAlmostEqual(float(figures["pulldown_ratio"]), 5.0, places=3)
        self.assertLess(float(figures["pullup_ratio"]), 1e-9)
        self.assertEqual(figures["points"], "2")
        for figure in unseen.FIGURES:
            self.assertLess(float(figures[f"{figure}_ratio"]), 1e-9, figure)

    def test_edge_that_never_crosses(self):
        flat = [(0.0, 0.0), (HALF, 0.0)]
        waves = waves_text(wave_rows={("rising", "vssio"): flat})
        self.write("unseen_2.ibs", model_text(temperature=60.0, waves=waves))
        points = self.points()
        del points[1]
        code, out, err, _ = self.main(["unseen.py", self.manifest(good_manifest(points))])
        self.assertEqual(code, 0, err)
        figures = dict(line.split(" = ") for line in out.splitlines())
        self.assertEqual(figures["rising_vssio_crossing_ratio"], "1000")
        self.assertGreater(float(figures["rising_vssio_rows_ratio"]), 10)
        self.assertLess(float(figures["falling_vssio_crossing_ratio"]), 1e-9)
        for fraction in (20, 50, 80):
            self.assertIn(f"unseen: point 1 (3.3 V, 60 C), [Rising Waveform] into VSSIO: the model never crosses "
                          f"{fraction} % of its swing, ratio 1000", err)

    def test_model_without_ramp(self):
        self.write("unseen_1.ibs", model_text(vddio=3.03, temperature=3.0, ramp=""))
        code, out, err, runs = self.main(["unseen.py", self.manifest(good_manifest(self.points()))])
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("unseen_1.ibs: model gpiov2_strong_fast has no [Ramp]", err)
        self.assertEqual(runs, [])

    def test_failures(self):
        path = self.manifest(good_manifest())
        missing = dict(self.environment)
        del missing["SIGNOFF_NETLIST"]
        cases = {
            "environment": (["unseen.py", path], missing, None),
            "corner": (["unseen.py", path], dict(self.environment, SIGNOFF_CORNER="ss"), None),
            "manifest": (["unseen.py", os.path.join(self.base, "none.json")], None, None),
            "simulation": (["unseen.py", path], None, BenchError("ngspice exited with 1")),
        }
        for name, (argv, environment, outcome) in cases.items():
            with self.subTest(name=name):
                code, out, err, _ = self.main(argv, environment, outcome)
                self.assertEqual(code, 1)
                self.assertEqual(out, "")
                self.assertIn("unseen: ", err)
        self.assertFalse(os.path.exists(os.path.join(self.root, unseen.REPORT)))


if __name__ == "__main__":
    unittest.main()
