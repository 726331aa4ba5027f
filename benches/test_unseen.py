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


def model_text(vddio=VDDIO, temperature=25, rows=None):
    written = dict(ROWS, **(rows or {}))
    text = ("[IBIS Ver] 5.1\n[Component] gpiov2\n[Model] gpiov2_strong_fast\nModel_type 3-state\n"
            f"[Voltage Range] {vddio} NA NA\n[Temperature Range] {temperature} NA NA\n")
    for table in tables.TABLES:
        text += tables.TITLES[table] + "\n| voltage typ min max\n" + "\n".join(written[table]) + "\n"
    return text + "[End]\n"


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
        self.assertEqual(read["pulldown"][2], (1.0, 0.02))
        self.assertEqual(unseen.beyond_span(read, VDDIO), 0)

    def test_other_point(self):
        with self.assertRaises(BenchError):
            unseen.read_model(self.point(model_text(vddio=3.0)), LIMITS)
        with self.assertRaises(BenchError):
            unseen.read_model(self.point(model_text(temperature=85)), LIMITS)

    def test_rows_beyond_own_span_are_counted(self):
        text = model_text(vddio=3.0)
        read = unseen.read_model(self.point(text, vddio=3.0), LIMITS)
        self.assertEqual(unseen.beyond_span(read, 3.0), 7)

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
        text = unseen.report_text("m.json", {"points": [point]}, entries)
        self.assertIn("a\\|b.ibs", text)
        self.assertEqual(text.count("| 0 | 3.3 V | 25 C | [Pullup] |"), 1)
        self.assertIn("| 0 | 3.3 V | 25 C | [Pullup] | 2 V |", text)
        self.assertIn("| [GND Clamp] | 2 | 1 | 1.001 | point 0, 2 V |", text)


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

        def run_all(given):
            runs.extend(given)
            if isinstance(outcome, Exception):
                raise outcome
            return [ramps() for _ in given]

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
        for argv in (["unseen.py"], ["unseen.py", "a.json", "b.json"], ["unseen.py", "-h"]):
            with self.subTest(argv=argv):
                self.assertEqual(self.main(argv)[0], 2)

    def test_figures_and_report(self):
        path = self.manifest(good_manifest(self.points()))
        code, out, err, runs = self.main(["unseen.py", path])
        self.assertEqual(code, 0, err)
        self.assertEqual(out.splitlines(), [
            "pulldown_ratio = 1000", "pullup_ratio = 1000", "gnd_clamp_ratio = 1000",
            "power_clamp_ratio = 1000", "points = 3",
        ])
        self.assertIn("point 1 (3.03 V, 3 C) lies", err)
        self.assertEqual([os.path.basename(run.folder) for run in runs], ["point0", "point2"])
        self.assertTrue(all(run.folder.startswith(self.environment["SIGNOFF_DIR"]) for run in runs))
        self.assertIn("option temp = 60", runs[1].text)

        with open(os.path.join(self.root, unseen.REPORT)) as handle:
            report = handle.read()
        self.assertIn("| 2 | 3.3 V | 60 C | [Pulldown] | 1 V |", report)
        self.assertIn("| 1 | 3.03 V | 3 C | [POWER Clamp] | all | too close to training |", report)
        self.assertNotIn("| 0 | 3.3 V | 25 C | [Pulldown]", report)
        for table in tables.TABLES:
            self.assertTrue(os.path.isfile(os.path.join(self.root, "build", "report", f"unseen_{table}.svg")))

    def test_worst_of_the_compared_points(self):
        points = self.points()
        del points[1]
        code, out, err, _ = self.main(["unseen.py", self.manifest(good_manifest(points))])
        self.assertEqual(code, 0, err)
        figures = dict(line.split(" = ") for line in out.splitlines())
        self.assertAlmostEqual(float(figures["pulldown_ratio"]), 5.0, places=3)
        self.assertLess(float(figures["pullup_ratio"]), 1e-9)
        self.assertEqual(figures["points"], "2")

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
