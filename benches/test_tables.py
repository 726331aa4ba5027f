import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables
from tables import BenchError

VDDIO = 3.3


NOTES = """[Notes] Typ column: corner tt, VDDIO 3.3 V.
        V-T tables start at the 50 % point of a
        100 ps OUT edge. C_comp is the charge over a step.
"""
C_COMP = "C_comp 1.5p NA NA\n"
RAMP = """[Ramp]
| variable typ min max
dV/dt_r 1.2/600p NA NA
dV/dt_f 1.8/900p NA NA
R_load = 50
"""
EDGE_ROWS = {
    ("rising", "0"): ["0 1u NA NA", "1n 1.5 NA NA", "10n 2.9 NA NA"],
    ("rising", "3.3"): ["0 0.4 NA NA", "1n 2.1 NA NA", "10n 3.3 NA NA"],
    ("falling", "0"): ["0 2.9 NA NA", "1n 1.2 NA NA", "10n 1m NA NA"],
    ("falling", "3.3"): ["0 3.3 NA NA", "1n 1.6 NA NA", "10n 0.41 NA NA"],
}


def wave_text(edge, v_fixture, rows=None):
    rows = EDGE_ROWS[(edge, v_fixture)] if rows is None else rows
    return (f"[{edge.title()} Waveform]\nR_fixture = 50\nV_fixture = {v_fixture}\n| time V(typ) V(min) V(max)\n"
            + "".join(row + "\n" for row in rows))


WAVES = "".join(wave_text(edge, v_fixture) for edge, v_fixture in EDGE_ROWS)


def ibis_text(extra_rows=None, skip=None, ranges="[Voltage Range] 3.3 3.0 3.6\n[Temperature Range] 25 NA NA\n",
              notes=NOTES, c_comp=C_COMP, model_type="3-state", waves=RAMP + WAVES, table_rows=None):
    rows = {
        "pulldown": ["-3.3 -1.2 NA NA", "0.0 0 NA NA", "1.0 61.4m NA NA", "6.6 1.9 NA NA"],
        "pullup": ["-3.3 1.1 NA NA", "0.0 0 NA NA", "1.0 -40m NA NA", "6.6 -1.8 NA NA"],
        "gnd_clamp": ["-3.3 -3.29 NA NA", "-1.0 -12u NA NA", "3.3 1p NA NA"],
        "power_clamp": ["-3.3 1.92 NA NA", "-1.0 7.5m NA NA", "0.0 0 NA NA"],
    }
    rows.update(table_rows or {})
    for table, row in (extra_rows or {}).items():
        rows[table].append(row)
    text = f"[IBIS Ver] 5.0\n{notes}[Component] gpiov2\n[Model] gpiov2_strong_fast\nModel_type {model_type}\n"
    text += c_comp + ranges
    for table in tables.TABLES:
        if table == skip:
            continue
        text += tables.TITLES[table] + "\n| voltage typ min max\n" + "\n".join(rows[table]) + "\n"
    return text + waves + "[End]\n"


class FakeReference(tables.Reference):
    def __init__(self, full_scale):
        super().__init__({}, VDDIO)
        self.scale = full_scale
        self.values = {}

    def value(self, table, voltage):
        return self.values[voltage]

    def full_scale(self, table, rows):
        return self.scale


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text, name="model.ibs"):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class Numbers(unittest.TestCase):
    def test_suffixes(self):
        cases = {"61.4m": 61.4e-3, "12u": 12e-6, "3n": 3e-9, "1p": 1e-12, "2k": 2e3, "2M": 2e6,
                 "5f": 5e-15, "-1.5e-3": -1.5e-3, "+.5": 0.5, "7": 7.0, "61.4mA": 61.4e-3, "3.3V": 3.3}
        for text, value in cases.items():
            with self.subTest(text=text):
                self.assertAlmostEqual(tables.parse_number(text), value, delta=abs(value) * 1e-12)

    def test_mega_and_milli_differ(self):
        self.assertEqual(tables.parse_number("1M"), 1e6)
        self.assertEqual(tables.parse_number("1m"), 1e-3)

    def test_garbage(self):
        for text in ("", "abc", "1.2.3", "1e", "1.5meg", "nan", "inf", "NA", "--1", "1,5"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    tables.parse_number(text)


class Reading(Files):
    def test_tables(self):
        model = tables.read_ibis(self.write(ibis_text()))
        self.assertEqual(model["tables"]["pulldown"][2], (1.0, 61.4e-3))
        self.assertEqual(model["tables"]["gnd_clamp"][1], (-1.0, -12e-6))
        self.assertEqual(len(model["tables"]["power_clamp"]), 3)
        self.assertEqual(model["voltage range"], 3.3)
        self.assertEqual((model["voltage range min"], model["voltage range max"]), (3.0, 3.6))
        self.assertEqual(model["temperature range"], 25.0)
        self.assertEqual((model["temperature range min"], model["temperature range max"]), (None, None))

    def test_keyword_spelling_and_comment_char(self):
        text = ibis_text().replace("[GND Clamp]", "[gnd_clamp]").replace("[POWER Clamp]", "[Power  Clamp]")
        text = "[Comment_Char] #_char | from here on\n" + text.replace("\n| ", "\n# ")
        text = text.replace("1.0 61.4m NA NA", "1.0 61.4m NA NA # drive")
        model = tables.read_ibis(self.write(text))
        self.assertEqual(model["tables"]["pulldown"][2], (1.0, 61.4e-3))
        self.assertEqual(len(model["tables"]["gnd_clamp"]), 3)

    def test_garbled_comment_char(self):
        with self.assertRaisesRegex(BenchError, "model.ibs:1"):
            tables.read_ibis(self.write("[Comment Char] #\n" + ibis_text()))

    def test_min_and_max_columns(self):
        text = ibis_text({"pulldown": "1.5 70m 60m NA"}).replace("C_comp 1.5p NA NA", "C_comp 1.5p 1p 2p")
        text = text.replace("dV/dt_r 1.2/600p NA NA", "dV/dt_r 1.2/600p 1/1n NA")
        text = text.replace("1n 1.5 NA NA", "1n 1.5 1.4 1.6")
        model = tables.read_ibis(self.write(text))
        self.assertEqual(model["tables"]["pulldown"][-1], (1.5, 70e-3))
        self.assertEqual(model["columns"]["pulldown"][-1], (1.5, (70e-3, 60e-3, None), "1.5 70m 60m NA"))
        self.assertEqual(model["c_comp columns"], (1.5e-12, 1e-12, 2e-12))
        self.assertEqual(model["ramp"]["rising columns"], (1.2 / 600e-12, 1 / 1e-9, None))
        self.assertEqual(model["ramp"]["falling columns"], (1.8 / 900e-12, None, None))
        wave = model["waves"][0]
        self.assertEqual(wave["rows"][1], (1e-9, 1.5))
        self.assertEqual(wave["columns"][1][1], (1.5, 1.4, 1.6))

    def test_garbled_rows(self):
        for row in ("1.5 2m NA", "1.5 x NA NA", "1.5 NA NA NA", "1.5 2m NA NA 4", "1.5 nan NA NA", "1.5 2m bad NA"):
            with self.subTest(row=row):
                path = self.write(ibis_text({"pulldown": row}))
                with self.assertRaisesRegex(BenchError, "model.ibs:"):
                    tables.read_ibis(path)

    def test_missing_table(self):
        for table in tables.TABLES:
            with self.subTest(table=table):
                with self.assertRaisesRegex(BenchError, r"model\.ibs.*no " + tables.TITLES[table].replace("[", r"\[")):
                    tables.read_ibis(self.write(ibis_text(skip=table)))

    def test_empty_and_repeated_table(self):
        empty = ibis_text().replace("[Pullup]", "[Pullup]\n[Pulldown Reference] 0 NA NA\n[Pullup]")
        with self.assertRaisesRegex(BenchError, "second"):
            tables.read_ibis(self.write(empty))
        text = ibis_text().replace("-3.3 -3.29 NA NA\n-1.0 -12u NA NA\n3.3 1p NA NA\n", "")
        with self.assertRaisesRegex(BenchError, "no rows"):
            tables.read_ibis(self.write(text))

    def test_missing_file(self):
        path = os.path.join(self.folder.name, "absent.ibs")
        with self.assertRaisesRegex(BenchError, "absent.ibs"):
            tables.read_ibis(path)

    def test_model_count(self):
        with self.assertRaisesRegex(BenchError, "found 2"):
            tables.read_ibis(self.write(ibis_text().replace("[End]", "[Model] other\n[End]")))
        with self.assertRaisesRegex(BenchError, "found 0"):
            tables.read_ibis(self.write("[IBIS Ver] 5.0\n[End]\n"))

    def test_missing_ranges(self):
        with self.assertRaisesRegex(BenchError, "Temperature Range"):
            tables.read_ibis(self.write(ibis_text(ranges="[Voltage Range] 3.3 NA NA\n")))
        with self.assertRaisesRegex(BenchError, "Voltage Range"):
            tables.read_ibis(self.write(ibis_text(ranges="[Temperature Range] 25 NA NA\n")))

    def test_range_columns(self):
        cases = {"3.3 NA NA": (3.3, None, None), "3.3": (3.3, None, None), "3.3 3.0 NA": (3.3, 3.0, None),
                 "3.3 na 3600m": (3.3, None, 3.6)}
        for argument, expected in cases.items():
            with self.subTest(argument=argument):
                ranges = f"[Voltage Range] {argument}\n[Temperature Range] 25 NA NA\n"
                model = tables.read_ibis(self.write(ibis_text(ranges=ranges)))
                self.assertEqual((model["voltage range"], model["voltage range min"], model["voltage range max"]),
                                 expected)

    def test_garbled_ranges(self):
        for argument in ("", "3.3 NA", "3.3 x NA", "3.3 3.0 3.6 4.0", "NA 3.0 3.6", "3.3 NA nan"):
            for name, other in (("Voltage Range", "Temperature Range] 25 NA NA"),
                                ("Temperature Range", "Voltage Range] 3.3 NA NA")):
                with self.subTest(name=name, argument=argument):
                    text = ibis_text(ranges=f"[{name}] {argument}\n[{other}\n")
                    with self.assertRaisesRegex(BenchError, rf"model\.ibs:{line_of(text, '[' + name)}:"):
                        tables.read_ibis(self.write(text))


class Limits(Files):
    def spans_of(self, ranges):
        model = tables.read_ibis(self.write(ibis_text(ranges=f"[Voltage Range] {ranges}\n"
                                                      "[Temperature Range] 25 NA NA\n")))
        top = tables.top_supply("model.ibs", model)
        return top, model["voltage range"]

    def check_limits(self, top, typ, expected):
        self.assertEqual(tables.spans(top, typ), expected)
        for table, (low, high) in expected.items():
            inside = ((low, False), (low + 1e-5, False), (high, False), (high - 1e-5, False),
                      (low - 1e-5, True), (high + 1e-5, True))
            for voltage, fails in inside:
                with self.subTest(table=table, voltage=voltage):
                    rows = {name: [(0.0, 0.0)] for name in tables.TABLES}
                    rows[table] = [(voltage, 0.0)]
                    if fails:
                        with self.assertRaisesRegex(BenchError, "model.ibs.*outside"):
                            tables.check_spans("model.ibs", rows, top, typ)
                    else:
                        tables.check_spans("model.ibs", rows, top, typ)

    def test_spans_at_one_supply(self):
        for ranges in ("3.3 NA NA", "3.3 3.3 3.3", "3.3 NA 3.3"):
            with self.subTest(ranges=ranges):
                self.assertEqual(self.spans_of(ranges), (3.3, 3.3))
        self.check_limits(3.3, 3.3, {"pulldown": (-3.3, 6.6), "pullup": (-3.3, 6.6), "gnd_clamp": (-3.3, 3.3),
                                     "power_clamp": (-3.3, 0.0)})

    def test_top_from_each_column(self):
        # the drivers reach 2 top, the ground clamp top
        for ranges, typ in (("3.6 3.0 3.3", 3.6), ("3.3 3.6 NA", 3.3), ("3.3 3.0 3.6", 3.3), ("3.0 NA 3.6", 3.0)):
            with self.subTest(ranges=ranges):
                self.assertEqual(self.spans_of(ranges), (3.6, typ))
                self.check_limits(3.6, typ, {"pulldown": (-3.6, 7.2), "pullup": (-3.6, 7.2),
                                             "gnd_clamp": (-3.6, 3.6), "power_clamp": (-3.6, 0.0)})

    def test_no_positive_supply(self):
        for ranges in ("0 NA NA", "-1 -2 NA", "-3.3 NA 0"):
            with self.subTest(ranges=ranges):
                with self.assertRaisesRegex(BenchError, "model.ibs.*no positive supply"):
                    self.spans_of(ranges)

    def test_corner(self):
        model = {"voltage range": 3.3, "temperature range": 25.0}
        tables.check_corner("model.ibs", model, 3.3 + 0.0009, 25.49)
        tables.check_corner("model.ibs", model, 3.3 - 0.0009, 24.51)
        for vddio, temp in ((3.3011, 25.0), (3.2989, 25.0), (3.3, 25.51), (3.3, 24.49)):
            with self.subTest(vddio=vddio, temp=temp):
                with self.assertRaisesRegex(BenchError, "model.ibs"):
                    tables.check_corner("model.ibs", model, vddio, temp)


class Ratio(unittest.TestCase):
    def test_relative_side(self):
        # 100 mA row, 100 mA full scale: the bound is 5 mA
        self.assertGreater(tables.ratio(105.01e-3, 100e-3, 100e-3), 1)
        self.assertLess(tables.ratio(104.99e-3, 100e-3, 100e-3), 1)
        self.assertGreater(tables.ratio(94.99e-3, 100e-3, 100e-3), 1)
        self.assertLess(tables.ratio(95.01e-3, 100e-3, 100e-3), 1)

    def test_floor_side(self):
        # 1 mA row, 100 mA full scale: the bound is 1 mA
        self.assertGreater(tables.ratio(2.01e-3, 1e-3, 100e-3), 1)
        self.assertLess(tables.ratio(1.99e-3, 1e-3, 100e-3), 1)
        self.assertGreater(tables.ratio(-0.01e-3, 1e-3, 100e-3), 1)
        self.assertLess(tables.ratio(0.01e-3, 1e-3, 100e-3), 1)

    def test_worst_in_both_orders(self):
        rows = [(0.5, 1.03), (2.0, 1.07)]
        for order in (rows, rows[::-1]):
            with self.subTest(order=order):
                reference = FakeReference(1.0)
                reference.values = {0.5: 1.0, 2.0: 1.0}
                value, voltage = tables.worst("pulldown", order, reference)
                self.assertAlmostEqual(value, 0.07 / 0.05)
                self.assertEqual(voltage, 2.0)

    def test_zero_or_bad_full_scale(self):
        for scale in (0.0, float("nan")):
            with self.subTest(scale=scale):
                reference = FakeReference(scale)
                reference.values = {1.0: 0.0}
                with self.assertRaises(BenchError):
                    tables.worst("pulldown", [(1.0, 0.0)], reference)


def currents(function):
    points = {}
    for state in tables.STATES:
        for step in range(-40, 80):
            pad = tables.key(step * 0.1)
            points[(state, pad)] = function(state, pad)
    return points


class Conventions(unittest.TestCase):
    def setUp(self):
        levels = {"off": 1e-3, "low": 10e-3, "high": 100e-3}
        self.reference = tables.Reference(currents(lambda state, pad: levels[state] * (1 + pad)), VDDIO)

    def test_pin_current(self):
        # vpad pad 0 delivers current into a sinking pad, so i(vpad) is negative
        self.assertEqual(tables.pin_current(-61e-3), 61e-3)
        self.assertEqual(tables.pin_current(2e-3), -2e-3)

    def test_pulldown(self):
        self.assertAlmostEqual(self.reference.value("pulldown", 1.0), 2 * 10e-3 - 2 * 1e-3)

    def test_pullup(self):
        # V = 1 V is pad 2.3 V
        self.assertAlmostEqual(self.reference.value("pullup", 1.0), 3.3 * 100e-3 - 3.3 * 1e-3)

    def test_gnd_clamp(self):
        self.assertAlmostEqual(self.reference.value("gnd_clamp", -0.5), 0.5 * 1e-3)

    def test_gnd_clamp_above_vddio_holds_its_value_at_vddio(self):
        # rows up to the largest supply: past VDDIO the power clamp carries the rest
        self.assertAlmostEqual(self.reference.value("gnd_clamp", 3.5), 4.3e-3)
        self.assertAlmostEqual(self.reference.value("gnd_clamp", 3.3), 4.3e-3)
        self.assertAlmostEqual(self.reference.value("gnd_clamp", 3.1), 4.1e-3)
        points = tables.points_needed({"gnd_clamp": [(3.5, 0.0)]}, VDDIO)
        self.assertIn(("off", 3.3), points)
        self.assertNotIn(("off", 3.5), points)

    def test_power_clamp(self):
        # V = -0.5 V is pad 3.8 V, less the off current at VDDIO
        self.assertAlmostEqual(self.reference.value("power_clamp", -0.5), 4.8e-3 - 4.3e-3)

    def test_signs_of_a_driven_pad(self):
        # source currents as ngspice gives them: the low driver sinks at pad 1 V, the high one sources at 0 V
        source = {("low", 1.0): -61.4e-3, ("off", 1.0): 1e-12, ("high", 0.0): 36.6e-3, ("off", 0.0): 1e-12}
        reference = tables.Reference({point: tables.pin_current(value) for point, value in source.items()}, VDDIO)
        self.assertGreater(reference.value("pulldown", 1.0), 0)
        self.assertLess(reference.value("pullup", VDDIO), 0)

    def test_missing_point(self):
        reference = tables.Reference({}, VDDIO)
        with self.assertRaises(BenchError):
            reference.value("gnd_clamp", 1.0)


class FullScale(unittest.TestCase):
    def test_grid_when_rows_are_sparse(self):
        rows = [(v, 0.0) for v in (-3.3, 0.0, 1.0, 3.3, 6.6)]
        pads = tables.full_scale_pads("pulldown", rows, VDDIO)
        self.assertEqual(len(pads), 34)
        self.assertEqual((pads[0], pads[1], pads[-1]), (0.0, 0.1, 3.3))

    def test_rows_when_denser(self):
        rows = [(tables.key(i * 0.05), 0.0) for i in range(-66, 133)]
        pads = tables.full_scale_pads("pulldown", rows, VDDIO)
        self.assertEqual(len(pads), 67)
        self.assertIn(0.05, pads)

    def test_pullup_rows_map_to_pad(self):
        rows = [(tables.key(i * 0.05), 0.0) for i in range(-66, 133)]
        pads = tables.full_scale_pads("pullup", rows, VDDIO)
        self.assertEqual(len(pads), 67)
        self.assertEqual((pads[0], pads[-1]), (0.0, 3.3))

    def test_grid_ends_at_vddio(self):
        self.assertEqual(tables.grid(1.25)[-2:], [1.2, 1.25])

    def test_working_range_only(self):
        # a large reverse current below ground must not set the pulldown full scale
        def current(state, pad):
            if pad < 0:
                return -5.0
            return {"off": 0.0, "low": 0.07 * min(pad, 1.0), "high": -0.05 * min(VDDIO - pad, 1.0)}[state]

        reference = tables.Reference(currents(current), VDDIO)
        rows = [(v, 0.0) for v in (-3.3, 0.0, 3.3, 6.6)]
        self.assertAlmostEqual(reference.full_scale("pulldown", rows), 0.07)
        self.assertAlmostEqual(reference.full_scale("pullup", rows), 0.05)

    def test_clamps(self):
        def current(state, pad):
            return {-1.0: -0.2, 3.3: 1e-9, 4.3: 0.3}.get(pad, 0.0)

        reference = tables.Reference(currents(current), VDDIO)
        self.assertAlmostEqual(reference.full_scale("gnd_clamp", []), 0.2)
        self.assertAlmostEqual(reference.full_scale("power_clamp", []), 0.3 - 1e-9)

    def test_points_cover_conversions(self):
        model = {table: [(v, 0.0) for v in (-1.0, 0.0, 0.5)] for table in tables.TABLES}
        points = tables.points_needed(model, VDDIO)
        self.assertIn(("low", 0.5), points)
        self.assertIn(("high", 2.8), points)
        self.assertIn(("off", 4.3), points)
        self.assertIn(("off", 3.3), points)
        self.assertIn(("low", 1.7), points)
        self.assertNotIn(("high", -1.0), points)
        self.assertNotIn(("low", 4.3), points)


class Logs(Files):
    jobs = [("off", -3.3), ("low", 1.0)]

    def test_values(self):
        path = self.write("tables_point off -3.3\nsource = 3.2907e+00\ntables_point low 1\nsource = -6.1e-02\n")
        self.assertEqual(tables.read_log(path, self.jobs), {("off", -3.3): -3.2907, ("low", 1.0): 0.061})

    def test_missing_value(self):
        path = self.write("tables_point off -3.3\nsource = 3.2907e+00\ntables_point low 1\n", "iv.log")
        with self.assertRaisesRegex(BenchError, "iv.log.*low at pad 1"):
            tables.read_log(path, self.jobs)

    def test_nan_value(self):
        path = self.write("tables_point off -3.3\nsource = nan\ntables_point low 1\nsource = 1\n", "iv.log")
        with self.assertRaisesRegex(BenchError, "iv.log"):
            tables.read_log(path, self.jobs)

    def test_error_line(self):
        text = "tables_point off -3.3\nsource = 1\nError: no such vector i(vpad)\ntables_point low 1\nsource = 1\n"
        with self.assertRaisesRegex(BenchError, "iv.log.*no such vector"):
            tables.read_log(self.write(text, "iv.log"), self.jobs)

    def test_garbled_marker(self):
        with self.assertRaisesRegex(BenchError, "iv.log"):
            tables.read_log(self.write("tables_point off x\nsource = 1\n", "iv.log"), self.jobs)

    def test_missing_log(self):
        with self.assertRaisesRegex(BenchError, "gone.log"):
            tables.read_log(os.path.join(self.folder.name, "gone.log"), self.jobs)


class Netlist(Files):
    ports = ("AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H "
             "ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD "
             "PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q "
             "VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL")

    def test_instance(self):
        words = self.ports.split()
        text = f".SUBCKT sky130_fd_io__top_gpiov2 {' '.join(words[:20])}\n+ {' '.join(words[20:])}\nx1 a b c\n"
        path = self.write(text, "cells.spice")
        line = tables.instance(path, tables.read_ports(path))
        nodes = line.split()[1:-1]
        self.assertEqual(len(nodes), 39)
        self.assertEqual(nodes[words.index("PAD")], "pad")
        self.assertEqual(nodes[words.index("DM[0]")], "0")
        self.assertEqual(nodes[words.index("DM[1]")], "vccd")
        self.assertEqual(nodes[words.index("HLD_H_N")], "vddio")

    def test_port_mismatch(self):
        words = self.ports.replace("SLOW", "FAST")
        path = self.write(f".subckt sky130_fd_io__top_gpiov2 {words}\n", "cells.spice")
        with self.assertRaisesRegex(BenchError, "cells.spice.*unknown FAST, missing SLOW"):
            tables.instance(path, tables.read_ports(path))

    def test_no_subcircuit(self):
        path = self.write(".subckt other a b\n.ends\n", "cells.spice")
        with self.assertRaisesRegex(BenchError, "cells.spice"):
            tables.read_ports(path)


class Decks(unittest.TestCase):
    def test_states_and_points(self):
        text = tables.deck("h.spice", "fix.spice", "cells.spice", "xpad pad sky130_fd_io__top_gpiov2", 3.3, 1.8,
                           [("off", -3.3), ("low", 0.5), ("high", 2.8)])
        lines = text.splitlines()
        self.assertLess(lines.index(".include fix.spice"), lines.index(".include cells.spice"))
        self.assertEqual(text.count("\nop\n"), 3)
        self.assertEqual(text.count("destroy all"), 3)
        off = lines.index("echo tables_point off -3.3")
        low = lines.index("echo tables_point low 0.5")
        self.assertIn("alter voe_n dc = 1.8", lines[:off])
        self.assertIn("alter voe_n dc = 0", lines[off:low])
        self.assertIn("alter vout dc = 1.8", lines[low:])

    def test_split(self):
        self.assertEqual([len(part) for part in tables.split(list(range(10)), 3)], [4, 3, 3])
        self.assertEqual([len(part) for part in tables.split(list(range(2)), 3)], [1, 1])


def line_of(text, fragment):
    return text[:text.index(fragment)].count("\n") + 1


class WaveReading(Files):
    def test_new_keywords(self):
        model = tables.read_ibis(self.write(ibis_text()))
        self.assertEqual(model["model_type"], "3-state")
        self.assertAlmostEqual(model["c_comp"], 1.5e-12, delta=1e-24)
        self.assertAlmostEqual(model["ramp"]["rising"], 2e9)
        self.assertAlmostEqual(model["ramp"]["falling"], 2e9)
        self.assertEqual(model["ramp"]["r_load"], 50.0)
        self.assertAlmostEqual(model["edge"], 100e-12, delta=1e-24)
        self.assertAlmostEqual(model["half"], 10e-9, delta=1e-21)
        self.assertEqual([(wave["edge"], wave["v_fixture"]) for wave in model["waves"]],
                         [("rising", 0.0), ("rising", 3.3), ("falling", 0.0), ("falling", 3.3)])
        self.assertEqual(model["waves"][1]["rows"][1], (1e-9, 2.1))
        self.assertEqual(model["waves"][0]["r_fixture"], 50.0)

    def test_subparameter_forms(self):
        waves = (RAMP + WAVES).replace("R_load = 50", "R_load 50").replace("R_fixture = 50", "R_fixture=50")
        waves = waves.replace("V_fixture = 3.3", "V_fixture 3.3")
        model = tables.read_ibis(self.write(ibis_text(c_comp="C_comp = 1.5p\n", waves=waves)))
        self.assertAlmostEqual(model["c_comp"], 1.5e-12, delta=1e-24)
        self.assertEqual(model["ramp"]["r_load"], 50.0)
        self.assertEqual([wave["r_fixture"] for wave in model["waves"]], [50.0] * 4)
        self.assertEqual([wave["v_fixture"] for wave in model["waves"]], [0.0, 3.3, 0.0, 3.3])

    def test_na_and_corner_columns(self):
        waves = (RAMP + WAVES).replace("dV/dt_r 1.2/600p NA NA", "dV/dt_r 1.2/600p 1.1/700p NA")
        waves = waves.replace("1n 1.5 NA NA", "1n 1.5 1.4 NA")
        model = tables.read_ibis(self.write(ibis_text(c_comp="C_comp 1.5p 1.2p NA\n", waves=waves)))
        self.assertAlmostEqual(model["ramp"]["rising"], 2e9)
        self.assertEqual(model["waves"][0]["rows"][1], (1e-9, 1.5))
        self.assertAlmostEqual(model["c_comp"], 1.5e-12, delta=1e-24)

    def test_garbled_numbers_give_their_line(self):
        cases = [
            ("1n 2.1 NA NA", "1n 0.9.1 NA NA"),
            ("1n 2.1 NA NA", "1n 2.1 NA"),
            ("1n 2.1 NA NA", "1x0p 2.1 NA NA"),
            ("dV/dt_r 1.2/600p NA NA", "dV/dt_r 1.2 NA NA"),
            ("dV/dt_r 1.2/600p NA NA", "dV/dt_r 1.2/0 NA NA"),
            ("dV/dt_f 1.8/900p NA NA", "dV/dt_f 1.8/900p bad NA"),
            ("R_load = 50", "R_load = fifty"),
            ("C_comp 1.5p NA NA", "C_comp NA NA NA"),
            ("C_comp 1.5p NA NA", "C_comp 1.5p NA"),
        ]
        for old, new in cases:
            with self.subTest(line=new):
                text = ibis_text().replace(old, new, 1)
                with self.assertRaisesRegex(BenchError, rf"model\.ibs:{line_of(text, new)}:"):
                    tables.read_ibis(self.write(text))

    def test_unknown_entries(self):
        for old, new in (("R_fixture = 50", "R_fixtur = 50"), ("R_load = 50", "R_loads = 50")):
            with self.subTest(line=new):
                text = ibis_text().replace(old, new, 1)
                with self.assertRaisesRegex(BenchError, rf"model\.ibs:{line_of(text, new)}:"):
                    tables.read_ibis(self.write(text))

    def test_missing_parts(self):
        cases = [
            (ibis_text(c_comp=""), "no C_comp"),
            (ibis_text(waves=WAVES), r"no \[Ramp\]"),
            (ibis_text(waves=RAMP), "no V-T tables"),
            (ibis_text().replace("dV/dt_f 1.8/900p NA NA\n", ""), "no dV/dt_f"),
            (ibis_text().replace("V_fixture = 3.3\n", "", 1), "no V_fixture"),
            (ibis_text().replace("Model_type 3-state\n", ""), "no Model_type"),
        ]
        for text, message in cases:
            with self.subTest(message=message):
                with self.assertRaisesRegex(BenchError, message):
                    tables.read_ibis(self.write(text))

    def test_out_edge_note(self):
        with self.assertRaisesRegex(BenchError, "model.ibs.*OUT edge"):
            tables.read_ibis(self.write(ibis_text(notes="[Notes] Typ column: corner tt.\n")))
        with self.assertRaisesRegex(BenchError, "model.ibs.*OUT edge"):
            tables.read_ibis(self.write(ibis_text(notes=NOTES.replace("100 ps", "0.1 ns"))))
        model = tables.read_ibis(self.write(ibis_text(notes=NOTES.replace("100 ps", "50 ps"))))
        self.assertAlmostEqual(model["edge"], 50e-12, delta=1e-24)

    def test_fixture_reactance(self):
        for name in ("L_fixture", "C_fixture"):
            with self.subTest(name=name):
                zero = ibis_text().replace("V_fixture = 0\n", f"V_fixture = 0\n{name} = 0\n", 1)
                tables.read_ibis(self.write(zero))
                text = ibis_text().replace("V_fixture = 0\n", f"V_fixture = 0\n{name} = 1n\n", 1)
                with self.assertRaisesRegex(BenchError, f"model.ibs:{line_of(text, '[Rising')}:.*{name}"):
                    tables.read_ibis(self.write(text))

    def test_row_limit(self):
        for count, fails in ((tables.MAX_WAVE_ROWS, False), (tables.MAX_WAVE_ROWS + 1, True)):
            with self.subTest(count=count):
                rows = [f"{k * 10e-9 / (count - 1)!r} 1.0 NA NA" for k in range(count)]
                waves = RAMP + WAVES.replace(wave_text("falling", "3.3"), wave_text("falling", "3.3", rows))
                path = self.write(ibis_text(waves=waves))
                if fails:
                    with self.assertRaisesRegex(BenchError, "model.ibs.*over 1000 rows"):
                        tables.read_ibis(path)
                else:
                    self.assertEqual(len(tables.read_ibis(path)["waves"][3]["rows"]), count)

    def test_time_axis(self):
        cases = [
            (["0 1 NA NA", "1n 2 NA NA", "1n 3 NA NA", "10n 3 NA NA"], "does not follow"),
            (["0 1 NA NA", "2n 2 NA NA", "1n 3 NA NA", "10n 3 NA NA"], "does not follow"),
            (["-1p 1 NA NA", "1n 2 NA NA", "10n 3 NA NA"], "before the input"),
            (["0 1 NA NA", "1n 2 NA NA", "9n 3 NA NA"], "ends at 9e-09"),
            ([], "no rows"),
        ]
        for rows, message in cases:
            with self.subTest(message=message, rows=rows):
                waves = RAMP + WAVES.replace(wave_text("falling", "0"), wave_text("falling", "0", rows))
                with self.assertRaisesRegex(BenchError, message):
                    tables.read_ibis(self.write(ibis_text(waves=waves)))

    def test_edge_within_half_window(self):
        rows = ["0 1 NA NA", "50p 2 NA NA", "100p 3 NA NA"]
        waves = RAMP + "".join(wave_text(edge, fixture, rows) for edge, fixture in EDGE_ROWS)
        with self.assertRaisesRegex(BenchError, "within the"):
            tables.read_ibis(self.write(ibis_text(waves=waves)))


class Fixtures(Files):
    def test_three_state(self):
        model = tables.read_ibis(self.write(ibis_text()))
        found = tables.fixture_tables("model.ibs", model, VDDIO)
        self.assertEqual(sorted(found), [("falling", "vddio"), ("falling", "vssio"),
                                         ("rising", "vddio"), ("rising", "vssio")])
        self.assertEqual(found[("falling", "vddio")]["rows"][2], (10e-9, 0.41))
        tables.check_ramp_load("model.ibs", model, found)

    def test_missing_fixture(self):
        for edge, fixture in EDGE_ROWS:
            with self.subTest(edge=edge, fixture=fixture):
                waves = RAMP + WAVES.replace(wave_text(edge, fixture), "")
                model = tables.read_ibis(self.write(ibis_text(waves=waves)))
                message = rf"no \[{edge.title()} Waveform\] with V_fixture = {fixture}"
                with self.assertRaisesRegex(BenchError, message):
                    tables.fixture_tables("model.ibs", model, VDDIO)

    def test_repeated_or_foreign_fixture(self):
        cases = [
            (WAVES + wave_text("rising", "0"), "repeats"),
            (WAVES.replace("V_fixture = 3.3", "V_fixture = 1.65", 1), "V_fixture 1.65"),
            (WAVES.replace("R_fixture = 50", "R_fixture = 40", 1), "differs"),
        ]
        for waves, message in cases:
            with self.subTest(message=message):
                model = tables.read_ibis(self.write(ibis_text(waves=RAMP + waves)))
                with self.assertRaisesRegex(BenchError, message):
                    tables.fixture_tables("model.ibs", model, VDDIO)

    def test_open_sink(self):
        waves = RAMP + wave_text("rising", "3.3") + wave_text("falling", "3.3")
        model = tables.read_ibis(self.write(ibis_text(model_type="Open_sink", waves=waves)))
        found = tables.fixture_tables("model.ibs", model, VDDIO)
        self.assertEqual(sorted(found), [("falling", "vddio"), ("rising", "vddio")])
        fixtures = tables.model_fixtures("model.ibs", model)
        self.assertEqual([tables.ramp_fixture(fixtures, edge) for edge in tables.EDGES], ["vddio", "vddio"])
        foreign = ibis_text(model_type="Open_sink")
        with self.assertRaisesRegex(BenchError, "V_fixture 0 V"):
            tables.fixture_tables("model.ibs", tables.read_ibis(self.write(foreign)), VDDIO)

    def test_type_without_fixtures(self):
        model = tables.read_ibis(self.write(ibis_text(model_type="Input")))
        with self.assertRaisesRegex(BenchError, "Input"):
            tables.fixture_tables("model.ibs", model, VDDIO)

    def test_ramp_load(self):
        model = tables.read_ibis(self.write(ibis_text(waves=RAMP.replace("R_load = 50\n", "") + WAVES)))
        self.assertEqual(model["ramp"]["r_load"], 50.0)
        model = tables.read_ibis(self.write(ibis_text(waves=RAMP.replace("R_load = 50", "R_load = 40") + WAVES)))
        found = tables.fixture_tables("model.ibs", model, VDDIO)
        with self.assertRaisesRegex(BenchError, "R_load 40"):
            tables.check_ramp_load("model.ibs", model, found)


def window_transient(rise, fall, high, low=0.0):
    # both edges of a 10 ns half window after a 100 ps OUT edge, each given as (start, end) times
    stop = tables.stop_time(100e-12, 10e-9)
    points = [(0.0, low), (rise[0], low), (rise[1], high), (fall[0], high), (fall[1], low), (stop, low)]
    return tables.Transient([p[0] for p in points], [p[1] for p in points], high)


class WaveRatio(unittest.TestCase):
    def setUp(self):
        # 0.1 V at 1 ns, 2 V at 2 ns, settled at 3 V: a swing of 3 V
        self.transient = tables.Transient([0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.1, 2.0, 3.0], 3.0)

    def test_relative_side(self):
        # reference 2 V: the bound is 5 % of it, 100 mV, above 1 % of the swing
        for written, inside in ((2.0999, True), (2.1001, False), (1.9001, True), (1.8999, False)):
            with self.subTest(written=written):
                value, moment = tables.wave_worst([(2e-9, written)], self.transient, 0.0)
                self.assertEqual(value < 1, inside)
                self.assertAlmostEqual(value, abs(written - 2.0) / 0.1)
                self.assertEqual(moment, 2e-9)

    def test_floor_side(self):
        # reference 0.1 V: 5 % is 5 mV, so 1 % of the 3 V swing, 30 mV, is the bound
        for written, inside in ((0.1299, True), (0.1301, False), (0.0701, True), (0.0699, False)):
            with self.subTest(written=written):
                value, _ = tables.wave_worst([(1e-9, written)], self.transient, 0.0)
                self.assertEqual(value < 1, inside)
                self.assertAlmostEqual(value, abs(written - 0.1) / 0.03)

    def test_bound_across_the_fixture(self):
        # into 50 ohm to 3.3 V a reference of 3.2 V is 0.1 V across the fixture: 5 % of it is 5 mV,
        # so 1 % of a 2.5 V swing, 25 mV, is the bound, not 5 % of 3.2 V
        transient = tables.Transient([0.0, 1e-9, 2e-9], [0.8, 3.2, 3.3], 3.3)
        for written, inside in ((3.2249, True), (3.2251, False), (3.1751, True), (3.1749, False)):
            with self.subTest(written=written):
                value, _ = tables.wave_worst([(1e-9, written)], transient, 0.0, 3.3)
                self.assertEqual(value < 1, inside)
                self.assertAlmostEqual(value, abs(written - 3.2) / 0.025)
        # 1.3 V across the fixture at 0.5 ns: 5 % of it, 65 mV, is the bound
        value, _ = tables.wave_worst([(0.5e-9, 2.0 + 0.049)], transient, 0.0, 3.3)
        self.assertAlmostEqual(value, 0.049 / 0.065, places=6)

    def test_interpolation_and_zero(self):
        # row 0.5 ns after a zero at 1 ns lies halfway between 0.1 and 2 V
        value, _ = tables.wave_worst([(0.5e-9, 1.05)], self.transient, 1e-9)
        self.assertAlmostEqual(value, 0.0)
        with self.assertRaisesRegex(BenchError, "no transient point"):
            tables.wave_worst([(2.5e-9, 3.0)], self.transient, 1e-9)

    def test_worst_in_both_orders(self):
        # 50 mV off at 2 V gives 0.5, 200 mV off at 3 V gives 200 / 150
        rows = [(2e-9, 2.05), (3e-9, 3.2)]
        for order in (rows, rows[::-1]):
            with self.subTest(order=order):
                value, moment = tables.wave_worst(order, self.transient, 0.0)
                self.assertAlmostEqual(value, 0.2 / 0.15)
                self.assertEqual(moment, 3e-9)

    def test_swapped_table(self):
        transient = window_transient((1e-9, 2e-9), (11e-9, 14e-9), 3.0)
        model = {"edge": 100e-12, "half": 10e-9}
        rising = [(0.0, 0.0), (5e-9, 3.0), (10e-9, 3.0)]
        falling = [(0.0, 3.0), (5e-9, 0.0), (10e-9, 0.0)]
        found = {("rising", "vssio"): {"rows": falling}, ("falling", "vssio"): {"rows": rising}}
        figures = tables.wave_figures(model, found, ("vssio",), {"vssio": transient}, VDDIO)
        self.assertEqual([name for name, _, _ in figures], ["rising_vssio", "falling_vssio"])
        self.assertTrue(all(value > 10 for _, value, _ in figures))

        found = {("rising", "vssio"): {"rows": rising}, ("falling", "vssio"): {"rows": falling}}
        figures = tables.wave_figures(model, found, ("vssio",), {"vssio": transient}, VDDIO)
        self.assertTrue(all(value < 1e-9 for _, value, _ in figures))

    def test_no_swing(self):
        transient = tables.Transient([0.0, 30e-9], [1.0, 1.0], 1.0)
        found = {(edge, "vddio"): {"rows": [(0.0, 1.0)]} for edge in tables.EDGES}
        with self.assertRaisesRegex(BenchError, "no swing"):
            tables.wave_figures({"edge": 100e-12, "half": 10e-9}, found, ("vddio",), {"vddio": transient}, VDDIO)


class Ramps(unittest.TestCase):
    def test_crossings_of_a_straight_edge(self):
        # 0 to 2 V from 1 to 2 ns: 20 % at 1.2 ns, 80 % at 1.8 ns
        transient = tables.Transient([0.0, 1e-9, 2e-9, 5e-9], [0.0, 0.0, 2.0, 2.0], 2.0)
        low, high = tables.ramp_times(transient, "rising", 0.0, 5e-9)
        self.assertAlmostEqual(low, 1.2e-9, delta=1e-21)
        self.assertAlmostEqual(high, 1.8e-9, delta=1e-21)

    def test_rates_of_both_edges(self):
        # rising 1.2 V over 0.6 ns; falling from 2 V to 0 over 3 ns, 1.2 V over 1.8 ns
        transient = window_transient((1e-9, 2e-9), (11e-9, 14e-9), 2.0)
        self.assertAlmostEqual(tables.ramp_rate(transient, "rising", 100e-12, 10e-9), 2e9, delta=1)
        self.assertAlmostEqual(tables.ramp_rate(transient, "falling", 100e-12, 10e-9), 1.2 / 1.8e-9, delta=1)

    def test_edge_short_of_80_percent(self):
        # the OUT-high level is 2 V, but the transient stops at 1.5 V
        transient = window_transient((1e-9, 2e-9), (11e-9, 14e-9), 1.5)
        transient.high = 2.0
        with self.assertRaisesRegex(BenchError, "rising edge never crosses 80 %"):
            tables.ramp_rate(transient, "rising", 100e-12, 10e-9)

    def test_ratio_limits(self):
        for written, inside in ((1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)):
            with self.subTest(written=written):
                self.assertEqual(tables.relative_ratio(written, 1.0) < 1, inside)
        self.assertAlmostEqual(tables.relative_ratio(1.5e-12, 1.6e-12), 0.1e-12 / 0.08e-12)

    def test_ramp_figures(self):
        transient = window_transient((1e-9, 2e-9), (11e-9, 14e-9), 2.0)
        model = {"edge": 100e-12, "half": 10e-9, "ramp": {"rising": 2e9 * 1.04, "falling": 1.2 / 1.8e-9}}
        figures = dict(tables.ramp_figures(model, ("vssio", "vddio"), {"vssio": transient, "vddio": transient}))
        self.assertAlmostEqual(figures["ramp_rising"], 0.8)
        self.assertAlmostEqual(figures["ramp_falling"], 0.0)

        # rates written the other way round
        model["ramp"] = {"rising": 1.2 / 1.8e-9, "falling": 2e9}
        figures = dict(tables.ramp_figures(model, ("vssio", "vddio"), {"vssio": transient, "vddio": transient}))
        self.assertGreater(min(figures.values()), 10)


class WaveDecks(unittest.TestCase):
    def test_out_edges_and_stop(self):
        with mock.patch.object(tables, "LEAD", 200e-12):
            text = tables.wave_deck("h.spice", "fix.spice", "cells.spice", "xpad pad sky130_fd_io__top_gpiov2",
                                    3.3, 1.8, 50.0, 3.3, 100e-12, 100e-9)
        lines = text.splitlines()
        self.assertIn("vout out out_high dc 0 pwl(0 0 2e-10 0 3e-10 1.8 1.002e-07 1.8 1.003e-07 0)", lines)
        self.assertIn(f"tran 1e-11 2.0025e-07 0 {tables.spice_number(tables.TMAX)}", lines)
        self.assertIn("rfixture pad fixture 50", lines)
        self.assertIn("vfixture fixture 0 3.3", lines)
        self.assertIn(f".options reltol={tables.spice_number(tables.RELTOL)}", lines)
        self.assertLess(lines.index(".include fix.spice"), lines.index(".include cells.spice"))
        high = lines.index("alter vout_high dc = 1.8")
        low = lines.index("alter vout_high dc = 0")
        self.assertLess(high, lines.index("op"))
        self.assertLess(lines.index("op"), low)
        self.assertLess(low, lines.index(f"tran 1e-11 2.0025e-07 0 {tables.spice_number(tables.TMAX)}"))

    def test_edge_zeros(self):
        with mock.patch.object(tables, "LEAD", 200e-12):
            self.assertAlmostEqual(tables.edge_zero("rising", 100e-12, 100e-9), 250e-12, delta=1e-24)
            self.assertAlmostEqual(tables.edge_zero("falling", 100e-12, 100e-9), 100.25e-9, delta=1e-21)
            self.assertAlmostEqual(tables.stop_time(100e-12, 100e-9), 200.25e-9, delta=1e-21)

    def test_ac_deck(self):
        lines = tables.ac_deck("h.spice", "fix.spice", "cells.spice", "xpad", 3.3, 1.8).splitlines()
        self.assertIn("vpad pad 0 dc 1.65 ac 1", lines)
        self.assertIn("voe_n oe_n 0 1.8", lines)
        self.assertIn("vout out 0 0", lines)
        self.assertIn("ac lin 1 10000000 10000000", lines)
        self.assertIn("let c_pad = -imag(i(vpad)) / (2 * pi * 10000000)", lines)


RAW = """Title: * sky130_fd_io__top_gpiov2 V-T reference
Date: Thu Jan  1 00:00:00  2025
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(pad)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e-06

 1\t1.000000000000000e-10
\t2.500000000000000e-01

 2\t2.055000000000000e-08
\t3.000000000000000e+00

"""


class Outputs(Files):
    def test_ac_value(self):
        path = self.write("Circuit: x\n\nc_pad = 1.523400000000e-12\n", "ac.log")
        self.assertEqual(tables.read_capacitance(path), 1.5234e-12)

    def test_ac_value_missing_or_bad(self):
        cases = [("Circuit: x\n", "found 0"), ("c_pad = nan\n", "nan"), ("c_pad = -inf\n", "inf"),
                 ("c_pad = -2e-13\n", "not positive"), ("c_pad = 1e-12\nc_pad = 1e-12\n", "found 2"),
                 ("Error: no such vector i(vpad)\nc_pad = 1e-12\n", "no such vector")]
        for text, message in cases:
            with self.subTest(text=text):
                with self.assertRaisesRegex(BenchError, "ac.log.*" + message):
                    tables.read_capacitance(self.write(text, "ac.log"))
        with self.assertRaisesRegex(BenchError, "gone.log"):
            tables.read_capacitance(os.path.join(self.folder.name, "gone.log"))

    def test_raw(self):
        vectors = tables.read_raw(self.write(RAW, "wave.raw"))
        self.assertEqual(vectors["time"], [0.0, 1e-10, 2.055e-8])
        self.assertEqual(vectors["v(pad)"], [1e-6, 0.25, 3.0])

    def test_garbled_raw(self):
        cases = [RAW.replace("No. Points: 3", "No. Points: 4"), RAW.replace("2.5000", "x.5000"),
                 RAW.replace("Flags: real", "Flags: complex"), RAW.replace("Values:", "Data:"),
                 RAW.replace(" 1\t1.0", " 7\t1.0"), RAW.replace("3.000000000000000e+00", "nan")]
        for text in cases:
            with self.subTest(text=text):
                with self.assertRaisesRegex(BenchError, "wave.raw"):
                    tables.read_raw(self.write(text, "wave.raw"))

    def test_transient(self):
        self.write(RAW, "wave.raw")
        log = self.write("pad_high = 3.1\n", "wave.log")
        transient = tables.read_transient(self.folder.name, log, 2.055e-8)
        self.assertEqual((transient.low, transient.high), (1e-6, 3.1))
        self.assertAlmostEqual(transient.swing, 3.1 - 1e-6)
        with self.assertRaisesRegex(BenchError, "ends at"):
            tables.read_transient(self.folder.name, log, 2.1e-8)
        with self.assertRaisesRegex(BenchError, "wave.log.*pad_high"):
            tables.read_transient(self.folder.name, self.write("\n", "wave.log"), 2.055e-8)


FAKE_NGSPICE = """#!/bin/sh
touch "$MARKERS/$$"
sleep 0.6
ls "$MARKERS" | wc -l
sleep ${FAKE_SLEEP:-0.4}
rm "$MARKERS/$$"
exit ${FAKE_CODE:-0}
"""


class Runs(Files):
    def setUp(self):
        super().setUp()
        self.bin = os.path.join(self.folder.name, "bin")
        self.markers = os.path.join(self.folder.name, "markers")
        os.makedirs(self.bin)
        os.makedirs(self.markers)
        fake = self.write(FAKE_NGSPICE, os.path.join("bin", "ngspice"))
        os.chmod(fake, 0o755)
        path = self.bin + os.pathsep + os.environ.get("PATH", "")
        self.environment = mock.patch.dict(os.environ, {"PATH": path, "MARKERS": self.markers})
        self.environment.start()

    def tearDown(self):
        self.environment.stop()
        super().tearDown()

    def runs(self, count, timeout=30):
        def read(log):
            with open(log) as handle:
                return int(handle.read().split()[-1])
        return [tables.Run("job", os.path.join(self.folder.name, f"run{k}"), "* deck\n", timeout, read)
                for k in range(count)]

    def test_process_limit(self):
        counts = tables.run_all(self.runs(tables.MAX_PROCESSES + 2))
        self.assertEqual(max(counts), tables.MAX_PROCESSES)

    def test_failed_run(self):
        os.environ["FAKE_CODE"] = "1"
        with self.assertRaisesRegex(BenchError, "job.log.*exited with 1"):
            tables.run_all(self.runs(2))

    def test_time_out(self):
        os.environ["FAKE_SLEEP"] = "3"
        with self.assertRaisesRegex(BenchError, "did not finish"):
            tables.run_all(self.runs(1, timeout=0.5))

    def test_no_ngspice(self):
        os.environ["PATH"] = self.markers
        with self.assertRaisesRegex(BenchError, "ngspice is not on PATH"):
            tables.run_all(self.runs(1))


class Main(Files):
    def test_missing_model_exits_nonzero(self):
        header = self.write("* tt\n", "header.spice")
        netlist = self.write(".subckt other a\n.ends\n", "cells.spice")
        saved = dict(os.environ)
        os.environ.update({"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": self.folder.name,
                           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_VDDIO": "3.3"})
        messages = io.StringIO()
        try:
            with contextlib.redirect_stderr(messages):
                self.assertEqual(tables.main(["tables.py", os.path.join(self.folder.name, "none.ibs")]), 1)
                del os.environ["SIGNOFF_VDDIO"]
                self.assertEqual(tables.main(["tables.py", self.write(ibis_text())]), 1)
        finally:
            os.environ.clear()
            os.environ.update(saved)
        self.assertIn("none.ibs", messages.getvalue())
        self.assertIn("SIGNOFF_VDDIO", messages.getvalue())

    def test_model_without_waveforms_exits_nonzero(self):
        header = self.write("* tt\n", "header.spice")
        netlist = self.write(".subckt other a\n.ends\n", "cells.spice")
        settings = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": self.folder.name,
                    "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_VDDIO": "3.3"}
        messages = io.StringIO()
        output = io.StringIO()
        with mock.patch.dict(os.environ, settings), contextlib.redirect_stderr(messages), \
                contextlib.redirect_stdout(output):
            self.assertEqual(tables.main(["tables.py", self.write(ibis_text(waves=RAMP))]), 1)
        self.assertIn("no V-T tables", messages.getvalue())
        self.assertEqual(output.getvalue(), "")


class PartTest(unittest.TestCase):
    def test_parts_and_usage(self):
        self.assertEqual(tables.arguments(["tables.py", "m.ibs"]), ("m.ibs", tables.PARTS, False, False))
        self.assertEqual(tables.arguments(["tables.py", "--part", "iv", "m.ibs"]),
                         ("m.ibs", ("iv",), False, False))
        self.assertEqual(tables.arguments(["tables.py", "--part", "waveforms", "m.ibs"]),
                         ("m.ibs", ("waveforms",), False, False))
        for bad in (["tables.py"], ["tables.py", "--part", "vt", "m.ibs"], ["tables.py", "--part", "iv"],
                    ["tables.py", "a.ibs", "b.ibs"], ["tables.py", "--part", "iv", "--part", "iv", "m.ibs"]):
            with self.subTest(bad=bad):
                with self.assertRaises(tables.BenchError):
                    tables.arguments(bad)
        with contextlib.redirect_stderr(io.StringIO()) as messages:
            self.assertEqual(tables.main(["tables.py", "--part"]), 2)
        self.assertIn("usage", messages.getvalue())

    def test_corner_model_option(self):
        envelope = "build/ibis/gpiov2_strong_fast.ibs"
        self.assertEqual(tables.arguments(["tables.py", "--part", "iv", "--corner-model", envelope]),
                         (envelope, ("iv",), True, False))
        self.assertEqual(tables.arguments(["tables.py", "--corner-model", envelope, "--part", "iv"]),
                         (envelope, ("iv",), True, False))
        for bad in (["tables.py", "--corner-model"], ["tables.py", "--corner-model", "--part", "iv"],
                    ["tables.py", "--corner-model", envelope, "m.ibs"],
                    ["tables.py", "--corner-model", envelope, "--corner-model", envelope]):
            with self.subTest(bad=bad):
                with self.assertRaises(tables.BenchError):
                    tables.arguments(bad)


    def test_subset_option(self):
        envelope = "build/ibis/gpiov2_strong_fast.ibs"
        self.assertEqual(tables.arguments(["tables.py", "--part", "iv", "--subset", "--corner-model", envelope]),
                         (envelope, ("iv",), True, True))
        self.assertEqual(tables.arguments(["tables.py", "--subset", "m.ibs"]), ("m.ibs", tables.PARTS, False, True))
        # the subset is of I-V rows, so a waveforms-only run cannot take it
        for bad in (["tables.py", "--part", "waveforms", "--subset", "m.ibs"],
                    ["tables.py", "--subset", "--subset", "m.ibs"], ["tables.py", "--subset"]):
            with self.subTest(bad=bad):
                with self.assertRaises(tables.BenchError):
                    tables.arguments(bad)


class CornerModel(Files):
    def test_file_of_the_corner(self):
        envelope = os.path.join(self.folder.name, "gpiov2_strong_fast.ibs")
        for corner in ("tt", "hl", "ss"):
            with self.subTest(corner=corner):
                path = self.write("", f"gpiov2_strong_fast_{corner}.ibs")
                self.assertEqual(tables.corner_model(envelope, corner), path)

    def test_unset_or_garbled_corner(self):
        envelope = os.path.join(self.folder.name, "gpiov2_strong_fast.ibs")
        self.write("", "gpiov2_strong_fast_tt.ibs")
        with self.assertRaisesRegex(BenchError, "SIGNOFF_CORNER is not set"):
            tables.corner_model(envelope, "")
        for corner in ("TT", "t t", "../tt", "tt/", "tt ", "t1", "tt_mm", "-tt"):
            with self.subTest(corner=corner):
                with self.assertRaisesRegex(BenchError, "not a plain lowercase name"):
                    tables.corner_model(envelope, corner)

    def test_missing_file(self):
        envelope = os.path.join(self.folder.name, "gpiov2_strong_fast.ibs")
        self.write("", "gpiov2_strong_fast_tt.ibs")
        with self.assertRaisesRegex(BenchError, "gpiov2_strong_fast_hl.ibs: no model of corner hl"):
            tables.corner_model(envelope, "hl")
        with self.assertRaisesRegex(BenchError, "not an .ibs file"):
            tables.corner_model(os.path.join(self.folder.name, "gpiov2_strong_fast"), "tt")

    def test_main_without_a_corner(self):
        self.write(ibis_text(), "model_tt.ibs")
        envelope = os.path.join(self.folder.name, "model.ibs")
        settings = {"SIGNOFF_HEADER": self.write("* tt\n", "header.spice"),
                    "SIGNOFF_NETLIST": self.write(".subckt other a\n.ends\n", "cells.spice"),
                    "SIGNOFF_DIR": self.folder.name, "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
                    "SIGNOFF_VDDIO": "3.3"}
        for corner, message in ((None, "SIGNOFF_CORNER is not set"), ("", "SIGNOFF_CORNER is not set"),
                                ("Tt", "plain lowercase"), ("ss", "model_ss.ibs: no model")):
            with self.subTest(corner=corner):
                with mock.patch.dict(os.environ, settings), contextlib.redirect_stderr(io.StringIO()) as messages:
                    os.environ.pop("SIGNOFF_CORNER", None)
                    if corner is not None:
                        os.environ["SIGNOFF_CORNER"] = corner
                    self.assertEqual(tables.main(["tables.py", "--part", "iv", "--corner-model", envelope]), 1)
                self.assertIn(message, messages.getvalue())


def bent_rows(voltages, slopes):
    # piecewise straight current: slopes[k] holds from voltages[k] to voltages[k + 1]
    rows, current = [(voltages[0], 0.0)], 0.0
    for (v0, v1), slope in zip(zip(voltages, voltages[1:]), slopes):
        current += slope * (v1 - v0)
        rows.append((v1, current))
    return rows


def dense_tables(step=0.33, vddio=VDDIO):
    def span(low, high):
        count = int(round((high - low) / step))
        return [tables.key(low + k * (high - low) / count) for k in range(count + 1)]

    def shape(voltage):
        return 0.07 * math.tanh(voltage) + 0.5 * max(0.0, -0.7 - voltage)

    return {
        "pulldown": [(v, shape(v)) for v in span(-vddio, 2 * vddio)],
        "pullup": [(v, -shape(v)) for v in span(-vddio, 2 * vddio)],
        "gnd_clamp": [(v, -0.5 * max(0.0, -0.7 - v)) for v in span(-vddio, vddio)],
        "power_clamp": [(v, 0.5 * max(0.0, -0.7 - v)) for v in span(-vddio, 0.0)],
    }


class Subset(unittest.TestCase):
    def test_tt_compares_every_row(self):
        for corner in ("tt", "", None):
            self.assertFalse(tables.reduced_corner(corner))
        for corner in ("ss", "ll", "hl"):
            self.assertTrue(tables.reduced_corner(corner))

    def test_ends_and_knees_kept(self):
        chosen = tables.subset(dense_tables(), VDDIO)
        for table, rows in dense_tables().items():
            with self.subTest(table=table):
                self.assertIn(min(rows), chosen[table])
                self.assertIn(max(rows), chosen[table])
                self.assertLess(len(chosen[table]), len(rows))
                ordered = sorted(rows)
                for index in tables.knees(table, ordered, tables.KNEES):
                    self.assertIn(ordered[index], chosen[table])
        # both clamps bend at -0.7 V, so their knee is the row at -0.66 V
        self.assertIn(tables.key(-0.66), [v for v, _ in chosen["gnd_clamp"]])
        self.assertIn(tables.key(-0.66), [v for v, _ in chosen["power_clamp"]])

    def test_fixed_rows_kept(self):
        # rows every 0.33 V from -3.3 V: nearest -0.6 V is -0.66 V, and nearest 0.825, 1.65 and 2.475 V
        # are 0.66, 1.65 and 2.31 V, the lower row where two are equally near
        chosen = tables.subset(dense_tables(), VDDIO)
        for table in tables.TABLES:
            voltages = [v for v, _ in chosen[table]]
            with self.subTest(table=table):
                self.assertIn(tables.key(-0.66), voltages)
                working = [tables.key(v) for v in (0.66, 1.65, 2.31)]
                if table in ("pulldown", "pullup"):
                    self.assertTrue(set(working) <= set(voltages), voltages)

    def test_fixed_rows_do_not_follow_the_model(self):
        # a pull-down whose knee near -0.6 V is smoothed away, and one with a step at 2 V: the rows
        # compared at the fixed voltages stay where they were
        clean = dense_tables()
        smooth = dict(clean, pulldown=[(v, 0.0 if -0.9 < v < -0.4 else i) for v, i in clean["pulldown"]])
        stepped = dict(clean, pulldown=[(v, i + (0.5 if v > 2.0 else 0.0)) for v, i in clean["pulldown"]])
        before = {tables.key(v) for v, _ in tables.subset(clean, VDDIO)["pulldown"]}
        for faulted in (smooth, stepped):
            after = {tables.key(v) for v, _ in tables.subset(faulted, VDDIO)["pulldown"]}
            self.assertTrue({tables.key(v) for v in (-0.66, 0.66, 1.65, 2.31)} <= before & after)

    def test_fixed_row_nearest_in_either_order(self):
        rows = [(v, 0.0) for v in (-1.0, -0.61, -0.58, 0.0, 0.8, 0.84, 1.645, 1.66, 2.45, 2.49, 3.3)]
        self.assertEqual(tables.fixed("gnd_clamp", rows, VDDIO), {1})
        mirrored = [(v, 0.0) for v in (-1.0, -0.62, -0.59, 0.0, 3.3)]
        self.assertEqual(tables.fixed("gnd_clamp", mirrored, VDDIO), {2})
        # 0.825 V lies nearer the upper row, 1.65 V nearer the lower and 2.475 V nearer the upper
        self.assertEqual(tables.fixed("pulldown", rows, VDDIO), {1, 5, 6, 9})
        self.assertEqual(tables.fixed("pullup", rows, VDDIO), {1, 5, 6, 9})

    def test_fixed_voltage_just_outside_the_table(self):
        inside = [(v, 0.0) for v in (-0.6, 0.0, 3.3)]
        outside = [(v, 0.0) for v in (-0.59, 0.0, 3.3)]
        self.assertEqual(tables.fixed("gnd_clamp", inside, VDDIO), {0})
        self.assertEqual(tables.fixed("gnd_clamp", outside, VDDIO), set())
        # a driver table that stops at 2.47 V has no row for 0.75 of VDDIO (2.475 V)
        short = [(v, 0.0) for v in (-1.0, 0.8, 1.6, 2.47)]
        self.assertEqual(tables.fixed("pulldown", short, VDDIO), {0, 1, 2})
        self.assertEqual(tables.fixed("pulldown", short + [(2.476, 0.0)], VDDIO), {0, 1, 2, 4})

    def test_point_limit(self):
        model = dense_tables()
        chosen = tables.subset(model, VDDIO)
        self.assertLessEqual(len(tables.points_needed(chosen, VDDIO, model)), tables.CORNER_POINTS)
        self.assertGreater(len(tables.points_needed(model, VDDIO)), 3 * tables.CORNER_POINTS)

        # a limit of just the end and knee rows takes no more, one less cannot be met
        with mock.patch.object(tables, "spread", lambda rows, indices, count: []):
            least = len(tables.points_needed(tables.subset(model, VDDIO), VDDIO, model))
        kept = tables.subset(model, VDDIO, limit=least)
        self.assertEqual(len(tables.points_needed(kept, VDDIO, model)), least)
        self.assertLess(sum(len(rows) for rows in kept.values()), sum(len(rows) for rows in chosen.values()))
        with self.assertRaisesRegex(BenchError, f"need {least} operating points, over the {least - 1}"):
            tables.subset(model, VDDIO, limit=least - 1)

    def test_limit_takes_whole_small_tables(self):
        model = {table: dense_tables(step=1.65)[table] for table in tables.TABLES}
        chosen = tables.subset(model, VDDIO, limit=1000)
        self.assertEqual(chosen, {table: sorted(rows) for table, rows in model.items()})

    def test_knee_in_both_orders(self):
        # bends of 2 at 1 V and 5 at 3 V, then the same bends swapped
        voltages = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]
        first = bent_rows(voltages, [1, 1, 3, 3, 3, 3, 8, 8])
        second = bent_rows(voltages, [1, 1, 6, 6, 6, 6, 8, 8])
        for rows, knee in ((first, 3.0), (second, 1.0)):
            for order in (rows, rows[::-1]):
                with self.subTest(knee=knee, reversed=order is not rows):
                    ordered = sorted(order)
                    self.assertEqual([ordered[index][0] for index in tables.knees("pulldown", ordered, 1)], [knee])
                    model = {"pulldown": order, "gnd_clamp": [(-1.0, 0.0), (0.0, 0.0)]}
                    chosen = tables.subset(model, VDDIO, limit=20)
                    self.assertIn(knee, [v for v, _ in chosen["pulldown"]])

    def test_repeated_voltage(self):
        rows = [(0.0, 0.0), (1.0, 0.1), (1.0, 0.2), (2.0, 0.3)]
        with self.assertRaisesRegex(BenchError, r"\[Pulldown\].*do not rise"):
            tables.subset({"pulldown": rows}, VDDIO)

    def test_spread_in_voltage(self):
        # rows crowd between 0 and 1 V, yet the picks land near 3.3 and 6.7 V
        rows = [(v, 0.0) for v in (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 1.0, 3.0, 5.0, 7.0, 10.0)]
        inner = list(range(1, 10))
        self.assertEqual(tables.spread(rows, inner, 2), [7, 9])
        self.assertEqual(tables.spread(rows, inner, 1), [8])
        self.assertEqual(tables.spread(rows, inner, 3), [7, 8, 9])
        self.assertEqual(tables.spread(rows, inner, 0), [])
        self.assertEqual(sorted(tables.spread(rows, [1, 2], 2)), [1, 2])

    def test_full_scale_pads_of_a_sparse_table(self):
        # the whole table is sparse, so its full scale takes the 0.1 V grid, which lacks 1.65 V
        whole = [(v, 0.0) for v in (-3.3, 0.5, 0.75, 1.65, 2.0, 6.6)]
        rows = [whole[k] for k in (0, 1, 2, 4, 5)]
        self.assertEqual(tables.full_scale_pads("pulldown", rows, VDDIO, whole), [0.0, 0.5, 2.0, 3.3])
        self.assertEqual(tables.full_scale_pads("pullup", rows, VDDIO, whole), [0.0, 1.3, 2.8, 3.3])
        self.assertEqual(len(tables.full_scale_pads("pulldown", whole, VDDIO)), 34)

    def test_full_scale_pads_of_a_dense_table(self):
        whole = [(tables.key(i * 0.05), 0.0) for i in range(-66, 133)]
        rows = [(-3.3, 0.0), (0.5, 0.0), (2.0, 0.0), (6.6, 0.0)]
        self.assertEqual(tables.full_scale_pads("pulldown", rows, VDDIO, whole), [0.0, 0.5, 1.65, 2.0, 3.3])

        # rows off both rails and the middle leave the subset no pad of the full scale
        whole = [(tables.key(0.025 + i * 0.05), 0.0) for i in range(-66, 132)]
        rows = [whole[0], whole[-1]]
        with self.assertRaisesRegex(BenchError, r"\[Pulldown\].*no full-scale pad"):
            tables.full_scale_pads("pulldown", rows, VDDIO, whole)

    def test_full_scale_never_larger(self):
        # a drive current that peaks at 1.65 V, off the 0.1 V grid, must not raise the full scale beyond tt's
        points = currents(lambda state, pad: 0.05 * pad if state == "low" else 0.0)
        points.update({("low", 1.65): 0.2, ("off", 1.65): 0.0})
        whole = [(v, 0.0) for v in (-3.3, 0.5, 1.0, 2.0, 6.6)]
        rows = [whole[k] for k in (0, 2, 4)]
        full = tables.Reference(points, VDDIO).full_scale("pulldown", whole)
        reduced = tables.Reference(points, VDDIO, {"pulldown": whole}).full_scale("pulldown", rows)
        self.assertAlmostEqual(full, 0.05 * VDDIO)
        self.assertAlmostEqual(reduced, full)


FAKE_SPICE = """import sys
levels = {}
for line in open(sys.argv[-1]):
    words = line.split()
    if words[:1] == ["alter"]:
        levels[words[1]] = float(words[-1])
    if words[:2] == ["echo", "tables_point"]:
        pad = levels["vpad"]
        source = 1e-3 * pad
        if levels["voe_n"] == 0:
            source += -0.02 * pad if levels["vout"] == 0 else 0.02 * (3.3 - pad)
        print(" ".join(words[1:]))
        print(f"source = {source!r}")
"""


class Corners(Files):
    def setUp(self):
        super().setUp()
        kept = mock.patch.object(tables, "KEPT", None)
        kept.start()
        self.addCleanup(kept.stop)
        folder = os.path.join(self.folder.name, "bin")
        os.makedirs(folder)
        fake = self.write(f"#!{sys.executable}\n" + FAKE_SPICE, os.path.join("bin", "ngspice"))
        os.chmod(fake, 0o755)
        ports = " ".join(tables.BIAS)
        self.settings = {
            "PATH": folder + os.pathsep + os.environ.get("PATH", ""),
            "SIGNOFF_HEADER": self.write("* header\n", "header.spice"),
            "SIGNOFF_NETLIST": self.write(f".subckt {tables.CELL} {ports}\n.ends\n", "cells.spice"),
            "SIGNOFF_DIR": os.path.join(self.folder.name, "runs"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
            "SIGNOFF_VDDIO": "3.3",
        }
        model = dense_tables()
        rows = {table: [f"{v!r} {i!r} NA NA" for v, i in model[table]] for table in tables.TABLES}
        self.write(ibis_text(table_rows=rows, ranges="[Voltage Range] 3.3 NA NA\n[Temperature Range] 25 NA NA\n"),
                   "model_ss.ibs")
        self.write(ibis_text(table_rows=rows, ranges="[Voltage Range] 3.3 NA NA\n[Temperature Range] 25 NA NA\n"),
                   "model_tt.ibs")
        self.counts = {table: len(rows[table]) for table in tables.TABLES}

    def bench(self, corner, options=()):
        envelope = os.path.join(self.folder.name, "model.ibs")
        with mock.patch.dict(os.environ, dict(self.settings, SIGNOFF_CORNER=corner)), \
                contextlib.redirect_stdout(io.StringIO()) as output, \
                contextlib.redirect_stderr(io.StringIO()) as messages:
            code = tables.main(["tables.py", "--part", "iv", *options, "--corner-model", envelope])
        self.assertEqual(code, 0, messages.getvalue())
        names = [line.split(" = ")[0] for line in output.getvalue().splitlines()]
        self.assertEqual(names, [f"{table}_{figure}" for table in tables.TABLES for figure in ("ratio", "worst_v")])
        return messages.getvalue()

    def test_subset_beyond_tt(self):
        messages = self.bench("ss")
        chosen = tables.subset(dense_tables(), VDDIO)
        counts = ", ".join(f"{table} {len(chosen[table])} of {self.counts[table]}" for table in tables.TABLES)
        self.assertIn(f"tables: compared rows at corner ss: {counts}\n", messages)
        points = int(messages.split("tables: ")[-1].split()[0])
        self.assertLessEqual(points, tables.CORNER_POINTS)

    def test_subset_at_tt_when_asked(self):
        messages = self.bench("tt", ("--subset",))
        chosen = tables.subset(dense_tables(), VDDIO)
        counts = ", ".join(f"{table} {len(chosen[table])} of {self.counts[table]}" for table in tables.TABLES)
        self.assertIn(f"tables: compared rows at corner tt: {counts}\n", messages)
        points = int(messages.split("tables: ")[-1].split()[0])
        self.assertLessEqual(points, tables.CORNER_POINTS)

    def test_every_row_at_tt(self):
        messages = self.bench("tt")
        counts = ", ".join(f"{table} {count} of {count}" for table, count in self.counts.items())
        self.assertIn(f"tables: compared rows at corner tt: {counts}\n", messages)
        points = int(messages.split("tables: ")[-1].split()[0])
        self.assertGreater(points, 3 * tables.CORNER_POINTS)


class IvOnly(Files):
    def test_iv_part_needs_no_waveform_content(self):
        text = ibis_text(c_comp="", waves="", notes="[Notes] Typ column: corner tt.\n")
        path = self.write(text)
        model = tables.read_ibis(path, waveforms=False)
        full = tables.read_ibis(self.write(ibis_text(), name="full.ibs"))
        self.assertEqual(model["tables"], full["tables"])
        with self.assertRaises(BenchError):
            tables.read_ibis(path)


if __name__ == "__main__":
    unittest.main()
