import contextlib
import io
import json
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import playback
import tables
from tables import BenchError
from test_tables import ibis_text

CI_RANGES = "[Voltage Range] 3.3 3.3 3.3\n[Temperature Range] 25 25 25\n"
WIDE_RANGES = "[Voltage Range] 3.3 3.0 3.6\n[Temperature Range] 25 125 -40\n"
EDGE_TIME = 100e-12
ZEROS = {edge: tables.edge_zero(edge, EDGE_TIME, playback.HALF) for edge in tables.EDGES}
STOP = tables.stop_time(EDGE_TIME, playback.HALF)


def crossings(delays, zero=0.0):
    return {fraction: (zero + delay, None) for fraction, delay in zip(playback.FRACTIONS, delays)}


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text, name):
        path = os.path.join(self.folder.name, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class Crossings(unittest.TestCase):
    times = [0.0, 1.0, 2.0, 3.0, 4.0]

    def test_each_edge_in_its_own_direction(self):
        values = [0.0, 0.0, 2.0, 2.0, 0.0]
        self.assertEqual(playback.edge_crossing(self.times, values, 1.0, 0.0, 2.0, "rising"), (1.5, None))
        self.assertEqual(playback.edge_crossing(self.times, values, 1.0, 2.0, 4.0, "falling"), (3.5, None))

    def test_sample_on_the_level(self):
        self.assertEqual(playback.edge_crossing(self.times, [0.0, 1.0, 2.0, 2.0, 2.0], 1.0, 0.0, 4.0, "rising"),
                         (1.0, None))
        moment, reason = playback.edge_crossing(self.times, [0.0, 0.5, 1.0, 1.0, 1.0], 1.0, 0.0, 4.0, "rising")
        self.assertIsNone(moment)
        self.assertIn("ends on 1 V", reason)

    def test_wrong_direction_first(self):
        moment, reason = playback.edge_crossing(self.times, [2.0, 0.5, 2.0, 2.0, 2.0], 1.0, 0.0, 4.0, "rising")
        self.assertIsNone(moment)
        self.assertIn("crosses 1 V downward first", reason)
        moment, reason = playback.edge_crossing(self.times, [0.0, 1.5, 0.0, 0.0, 0.0], 1.0, 0.0, 4.0, "falling")
        self.assertIsNone(moment)
        self.assertIn("crosses 1 V upward first", reason)

    def test_never_crosses(self):
        moment, reason = playback.edge_crossing(self.times, [0.0, 0.2, 0.4, 0.6, 0.8], 1.0, 0.0, 4.0, "rising")
        self.assertIsNone(moment)
        self.assertIn("never crosses 1 V", reason)

    def test_only_inside_the_window(self):
        values = [0.0, 2.0, 2.0, 2.0, 2.0]
        self.assertIsNone(playback.edge_crossing(self.times, values, 1.0, 1.0, 4.0, "rising")[0])
        self.assertIsNone(playback.edge_crossing(self.times, [0.0, 0.0, 0.0, 0.0, 2.0], 1.0, 0.0, 3.0, "rising")[0])

    def test_fractions_of_the_supply(self):
        found = playback.edge_crossings(([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 3.0, 3.0, 0.0, 0.0]), 3.0,
                                        {"rising": 0.0, "falling": 2.0}, 2.0)
        for edge, moments in (("rising", [0.2, 0.5, 0.8]), ("falling", [2.8, 2.5, 2.2])):
            for (moment, reason), expected in zip(found[edge].values(), moments):
                self.assertAlmostEqual(moment, expected)
                self.assertIsNone(reason)

    def test_pad_that_does_not_cross_stops_the_bench(self):
        far_end = ([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 3.0, 3.0, 3.0, 3.0])
        with self.assertRaisesRegex(BenchError, "the pad at 3 V 25 C on its falling edge never crosses 0.6 V"):
            playback.pad_crossings(far_end, 3.0, "3 V 25 C", {"rising": 0.0, "falling": 2.0}, 2.0)


STRONG = "110"
WITHOUT_PULLDOWN = ("011", "101", "111")


class Mode(unittest.TestCase):
    def bias(self, **pins):
        return dict(tables.BIAS, **{f"DM[{bit}]": node for bit, node in pins.items()})

    def test_the_pad_deck_drives_dm_110(self):
        self.assertEqual(playback.drive_mode(tables.BIAS), "110")

    def test_every_output_mode_from_the_pins(self):
        levels = {"0": "0", "1": "vccd"}
        for mode in playback.MODES:
            with self.subTest(mode=mode):
                pins = {f"DM[{2 - index}]": levels[bit] for index, bit in enumerate(mode)}
                self.assertEqual(playback.drive_mode(dict(tables.BIAS, **pins)), mode)

    def test_unknown_mode(self):
        for pins, message in (({"2": "0", "1": "0", "0": "0"}, "DM 000 is no output mode"),
                              ({"2": "0", "1": "0", "0": "vccd"}, "DM 001 is no output mode"),
                              ({"1": "vddio"}, "ties DM.1. to 'vddio', neither 0 nor vccd"),
                              ({"0": "dm0"}, "ties DM.0. to 'dm0'")):
            with self.subTest(pins=pins):
                with self.assertRaisesRegex(BenchError, message):
                    playback.drive_mode(self.bias(**pins))
        without = dict(tables.BIAS)
        del without["DM[2]"]
        with self.assertRaisesRegex(BenchError, "ties DM.2. to None"):
            playback.drive_mode(without)
        for mode in ("000", "001", "11", "1100", "", "strong"):
            with self.subTest(mode=mode):
                for edge in tables.EDGES:
                    with self.assertRaisesRegex(BenchError, "no output mode"):
                        playback.share(mode, edge)
                with self.assertRaisesRegex(BenchError, "no output mode"):
                    playback.compare("rising", "typ", 0.0, crossings([1e-9] * 3), crossings([1e-9] * 3),
                                     "3.3 V 25 C", mode)

    def test_classes(self):
        for mode in ("010", "100", "110"):
            with self.subTest(mode=mode):
                self.assertEqual(playback.share(mode, "falling"), 0.075)
                self.assertEqual(playback.share(mode, "rising"), 0.05)
        for mode in WITHOUT_PULLDOWN:
            with self.subTest(mode=mode):
                self.assertEqual(playback.share(mode, "falling"), 0.05)
                self.assertEqual(playback.share(mode, "rising"), 0.05)
        self.assertEqual(set(playback.MODES), {"010", "011", "100", "101", "110", "111"})


class Bound(unittest.TestCase):
    def ratio(self, edge, mode, delay, error, column="typ"):
        pad = crossings([delay] * 3)
        driver = crossings([delay + error] * 3)
        return playback.worst(playback.compare(edge, column, 0.0, pad, driver, "3.3 V 25 C", mode))["ratio"]

    def test_floor_against_share(self):
        for share in (0.05, 0.075):
            with self.subTest(share=share):
                self.assertEqual(playback.bound(10e-12, share), 2e-12)
                self.assertAlmostEqual(playback.bound(1e-9, share), share * 1e-9)
                switch = playback.BOUND_FLOOR / share
                self.assertEqual(playback.bound(0.99 * switch, share), playback.BOUND_FLOOR)
                self.assertGreater(playback.bound(1.01 * switch, share), playback.BOUND_FLOOR)

    def test_rising_at_five_percent(self):
        for mode in playback.MODES:
            with self.subTest(mode=mode):
                self.assertLess(self.ratio("rising", mode, 1e-9, 49.9e-12), 1)
                self.assertLess(self.ratio("rising", mode, 1e-9, -49.9e-12), 1)
                self.assertGreater(self.ratio("rising", mode, 1e-9, 50.1e-12), 1)
                self.assertGreater(self.ratio("rising", mode, 1e-9, -50.1e-12), 1)
                self.assertAlmostEqual(self.ratio("rising", mode, 1e-9, 60e-12), 1.2)

    def test_falling_of_the_strong_pulldown_at_seven_and_a_half_percent(self):
        for mode in ("110", "010", "100"):
            with self.subTest(mode=mode):
                self.assertLess(self.ratio("falling", mode, 1e-9, 74.9e-12), 1)
                self.assertLess(self.ratio("falling", mode, 1e-9, -74.9e-12), 1)
                self.assertGreater(self.ratio("falling", mode, 1e-9, 75.1e-12), 1)
                self.assertGreater(self.ratio("falling", mode, 1e-9, -75.1e-12), 1)

    def test_falling_without_the_strong_pulldown_at_five_percent(self):
        for mode in WITHOUT_PULLDOWN:
            with self.subTest(mode=mode):
                self.assertLess(self.ratio("falling", mode, 1e-9, 49.9e-12), 1)
                self.assertGreater(self.ratio("falling", mode, 1e-9, 50.1e-12), 1)
                self.assertGreater(self.ratio("falling", mode, 1e-9, -50.1e-12), 1)
                self.assertGreater(self.ratio("falling", mode, 1e-9, 60e-12), 1)

    def test_just_inside_and_past_the_floor_in_both_classes(self):
        for edge, mode in (("rising", STRONG), ("falling", STRONG), ("falling", "011"), ("falling", "111")):
            with self.subTest(edge=edge, mode=mode):
                self.assertLess(self.ratio(edge, mode, 10e-12, 1.99e-12), 1)
                self.assertGreater(self.ratio(edge, mode, 10e-12, 2.01e-12), 1)
                self.assertGreater(self.ratio(edge, mode, 10e-12, -2.01e-12), 1)
        # Just below where each share overtakes the floor, 2 ps still holds
        for edge, share in (("rising", 0.05), ("falling", 0.075)):
            with self.subTest(edge=edge, share=share):
                delay = 0.99 * playback.BOUND_FLOOR / share
                self.assertLess(self.ratio(edge, STRONG, delay, 1.99e-12), 1)
                self.assertGreater(self.ratio(edge, STRONG, delay, 2.01e-12), 1)

    def test_bracket_columns_in_both_classes(self):
        # The min column fails only early and the max column only late, each at its edge's share
        cases = [("rising", STRONG, "min", -50.1e-12, True), ("rising", STRONG, "min", -49.9e-12, False),
                 ("rising", STRONG, "max", 50.1e-12, True), ("rising", STRONG, "max", 49.9e-12, False),
                 ("falling", STRONG, "min", -75.1e-12, True), ("falling", STRONG, "min", -74.9e-12, False),
                 ("falling", STRONG, "max", 75.1e-12, True), ("falling", STRONG, "max", 74.9e-12, False),
                 ("falling", "011", "min", -50.1e-12, True), ("falling", "111", "max", 50.1e-12, True),
                 ("rising", STRONG, "min", 90e-12, False), ("falling", STRONG, "max", -90e-12, False)]
        for edge, mode, column, error, fails in cases:
            with self.subTest(edge=edge, mode=mode, column=column, error=error):
                self.assertEqual(self.ratio(edge, mode, 1e-9, error, column) > 1, fails)

    def test_the_share_in_the_log(self):
        pad, driver = crossings([1e-9] * 3), crossings([1.03e-9] * 3)
        for edge, text in (("rising", "bound 50.0 ps (5 % or 2 ps), ratio 0.6"),
                           ("falling", "bound 75.0 ps (7.5 % or 2 ps), ratio 0.4")):
            with self.subTest(edge=edge):
                entry = playback.compare(edge, "typ", 0.0, pad, driver, "3.3 V 25 C", STRONG)[0]
                self.assertTrue(playback.entry_line(entry).endswith(text), playback.entry_line(entry))


class Compare(unittest.TestCase):
    def test_worst_in_both_orders(self):
        pad = crossings([1e-9, 1e-9, 1e-9])
        for edge, mode, share in (("rising", STRONG, 0.05), ("falling", STRONG, 0.075), ("falling", "011", 0.05)):
            for errors, fraction in (([10e-12, 0.0, 30e-12], 0.8), ([30e-12, 0.0, 10e-12], 0.2)):
                with self.subTest(edge=edge, mode=mode, errors=errors):
                    driver = crossings([1e-9 + error for error in errors])
                    chosen = playback.worst(playback.compare(edge, "typ", 0.0, pad, driver, "3.3 V 25 C", mode))
                    self.assertEqual(chosen["fraction"], fraction)
                    self.assertAlmostEqual(chosen["ratio"], 30e-12 / (share * 1e-9))

    def test_worst_by_ratio_not_by_error(self):
        # 40 ps of 2 ns is within less of its bound than 30 ps of 1 ns, in either order and either class
        for edge, mode in (("rising", STRONG), ("falling", STRONG), ("falling", "111")):
            for delays, errors, fraction in (([1e-9, 1.5e-9, 2e-9], [30e-12, 0.0, 40e-12], 0.2),
                                             ([2e-9, 1.5e-9, 1e-9], [40e-12, 0.0, 30e-12], 0.8)):
                with self.subTest(edge=edge, mode=mode, delays=delays):
                    pad = crossings(delays)
                    driver = crossings([delay + error for delay, error in zip(delays, errors)])
                    chosen = playback.worst(playback.compare(edge, "typ", 0.0, pad, driver, "3.3 V 25 C", mode))
                    self.assertEqual(chosen["fraction"], fraction)
                    self.assertAlmostEqual(chosen["ratio"], 30e-12 / (playback.share(mode, edge) * 1e-9))

    def test_bracket_sides(self):
        pad = crossings([1e-9] * 3)
        early, late = crossings([0.97e-9] * 3), crossings([1.03e-9] * 3)
        for edge, share in (("rising", 0.05), ("falling", 0.075)):
            cases = [("min", early, 30e-12 / share / 1e-9), ("min", late, 0.0), ("max", late, 30e-12 / share / 1e-9),
                     ("max", early, 0.0), ("typ", early, 30e-12 / share / 1e-9), ("typ", late, 30e-12 / share / 1e-9)]
            for column, driver, expected in cases:
                with self.subTest(edge=edge, column=column, driver=driver[0.2][0]):
                    chosen = playback.worst(playback.compare(edge, column, 0.0, pad, driver, "3.3 V 25 C", STRONG))
                    self.assertAlmostEqual(chosen["ratio"], expected)

    def test_failing_driver_crossing(self):
        pad = crossings([1e-9] * 3)
        driver = {**crossings([1e-9] * 3), 0.8: (None, "crosses 2.64 V upward first, at 1.3e-08 s")}
        entries = playback.compare("falling", "max", 0.0, pad, driver, "3.6 V -40 C", STRONG)
        chosen = playback.worst(entries)
        self.assertEqual((chosen["ratio"], chosen["fraction"]), (playback.PENALTY, 0.8))
        self.assertEqual(chosen["note"], "falling edge, max column against the pad at 3.6 V -40 C: "
                                         "the driver crosses 2.64 V upward first, at 1.3e-08 s")
        self.assertIn("no driver crossing", playback.entry_line(chosen))

    def test_unsolved_column(self):
        driver = playback.unsolved("singular switching matrix at 1.2 ns")
        entries = playback.compare("rising", "min", 0.0, crossings([1e-9] * 3), driver["rising"], "3 V 25 C", STRONG)
        self.assertEqual([entry["ratio"] for entry in entries], [playback.PENALTY] * 3)
        self.assertIn("min column", entries[0]["note"])
        self.assertIn("could not be solved by pad-tables (singular switching matrix at 1.2 ns)", entries[0]["note"])

    def test_bracket_over_pad_runs_in_both_orders(self):
        # The min column crosses 20 ps before one run and 50 ps before the other, each bound from its own run
        near = {edge: crossings([1.02e-9] * 3) for edge in tables.EDGES}
        far = {edge: crossings([1.05e-9] * 3) for edge in tables.EDGES}
        driver = {edge: crossings([1e-9] * 3) for edge in tables.EDGES}
        drivers = {column: driver for column in playback.COLUMNS}
        zeros = dict.fromkeys(tables.EDGES, 0.0)
        for mode, falling_share in ((STRONG, 0.075), ("011", 0.05)):
            for pads, places in (([near, far], ["3 V 125 C", "3 V -40 C"]),
                                 ([far, near], ["3 V -40 C", "3 V 125 C"])):
                with self.subTest(mode=mode, first=places[0]):
                    chosen = {"typ": [0], "min": [0, 1], "max": [0, 1]}
                    results, entries = playback.figures(pads, places, drivers, chosen, zeros, mode)
                    for edge, edge_share in (("rising", 0.05), ("falling", falling_share)):
                        worst = results[f"bracket_min_{edge}_ratio"]
                        self.assertEqual(worst["place"], "3 V -40 C")
                        self.assertAlmostEqual(worst["ratio"], 50e-12 / (edge_share * 1.05e-9))
                        self.assertEqual(results[f"bracket_max_{edge}_ratio"]["ratio"], 0.0)
                    self.assertEqual(len(entries), 3 * 2 * (1 + 2 + 2))
        self.assertEqual(list(results), list(playback.NAMES))

    def test_figures_need_a_known_mode(self):
        pads = [{edge: crossings([1e-9] * 3) for edge in tables.EDGES}]
        drivers = {column: pads[0] for column in playback.COLUMNS}
        with self.assertRaisesRegex(BenchError, "DM 001 is no output mode"):
            playback.figures(pads, ["3.3 V 25 C"], drivers, {"typ": [0], "min": [0], "max": [0]},
                             dict.fromkeys(tables.EDGES, 0.0), "001")


class PadPoints(unittest.TestCase):
    def test_one_run_for_the_ci_request(self):
        points, chosen = playback.pad_points((3.3, 25.0), {"min": 3.3, "max": 3.3}, [25.0, 25.0, 25.0])
        self.assertEqual(points, [(3.3, 25.0)])
        self.assertEqual(chosen, {"typ": [0], "min": [0], "max": [0]})

    def test_every_supply_and_temperature(self):
        points, chosen = playback.pad_points((3.3, 25.0), {"min": 3.0, "max": 3.6}, [25.0, 125.0, -40.0])
        self.assertEqual(points, [(3.3, 25.0), (3.0, 25.0), (3.0, 125.0), (3.0, -40.0), (3.6, 25.0), (3.6, 125.0),
                                  (3.6, -40.0)])
        self.assertEqual(chosen, {"typ": [0], "min": [1, 2, 3], "max": [4, 5, 6]})

    def test_corner_point_shared_with_a_column(self):
        points, chosen = playback.pad_points((3.0, 125.0), {"min": 3.0, "max": 3.6}, [25.0, 125.0, -40.0])
        self.assertEqual(len(points), 6)
        self.assertEqual(chosen["min"], [1, 0, 2])

    def test_match_limits(self):
        cases = [((3.3005, 25.0), 1), ((3.3011, 25.0), 2), ((3.3, 25.4), 1), ((3.3, 25.6), 2)]
        for (supply, temperature), count in cases:
            with self.subTest(supply=supply, temperature=temperature):
                points, _ = playback.pad_points((3.3, 25.0), {"min": supply, "max": supply}, [temperature] * 3)
                self.assertEqual(len(points), count)


class DriverFiles(Files):
    def test_name_from_the_subckt_line(self):
        path = self.write("* playback driver\n.SUBCKT gpiov2_min_playback PAD VCC GND\nc1 pad gnd 1p\n"
                          ".ENDS gpiov2_min_playback\n", "driver.sp")
        self.assertEqual(playback.read_driver(path), "gpiov2_min_playback")

    def test_garbled_driver(self):
        cases = [
            ("* nothing\nc1 pad gnd 1p\n", "expected one .subckt, found 0"),
            (".subckt a pad vcc gnd\n.ends\n.subckt b pad vcc gnd\n.ends\n", "expected one .subckt, found 2"),
            (".subckt drv pad vcc\n.ends\n", "cannot read"),
            (".subckt drv pad vcc gnd out\n.ends\n", "cannot read"),
            (".subckt drv pad gnd vcc\n.ends\n", "cannot read"),
            (".subckt drv pad vcc gnd\n+ out\n.ends\n", "cannot read"),
            (".subckt drv pad vcc gnd\nc1 pad gnd 1p\n", ".subckt drv has no .ends"),
        ]
        for text, message in cases:
            with self.subTest(text=text):
                with self.assertRaisesRegex(BenchError, "driver.sp: " + message):
                    playback.read_driver(self.write(text, "driver.sp"))
        with self.assertRaisesRegex(BenchError, "gone.sp: cannot read"):
            playback.read_driver(os.path.join(self.folder.name, "gone.sp"))


FAKE_PAD_TABLES = """import json, os, sys
arguments = sys.argv[1:]
options = dict(zip(arguments[2::2], arguments[3::2]))
column = options["--column"]
with open(os.environ["FAKE_CALLS"], "a") as handle:
    handle.write(json.dumps(arguments) + "\\n")
code = int(os.environ.get(f"FAKE_EXIT_{column.upper()}", "0"))
if code:
    print("reading the model", file=sys.stderr)
    print(os.environ.get("FAKE_MESSAGE", "pad-tables: singular switching matrix at 1.2 ns"), file=sys.stderr)
    sys.exit(code)
if "FAKE_NO_FILE" not in os.environ:
    with open(options["--out"], "w") as handle:
        handle.write(f"* {column}\\n.subckt gpiov2_{column} pad vcc gnd\\nr1 pad gnd 1k\\n.ends gpiov2_{column}\\n")
"""


class Drivers(Files):
    def setUp(self):
        super().setUp()
        self.command = [sys.executable, self.write(FAKE_PAD_TABLES, "pad_tables.py")]
        self.calls = os.path.join(self.folder.name, "calls.jsonl")
        self.out = os.path.join(self.folder.name, "driver.sp")

    def driver(self, **settings):
        with mock.patch.dict(os.environ, dict(settings, FAKE_CALLS=self.calls)):
            return playback.write_driver(self.command, "model.ibs", "min", 5.5e-10, 1.255e-8, self.out)

    def test_written(self):
        self.assertEqual(self.driver(), ("gpiov2_min", None))
        with open(self.calls) as handle:
            self.assertEqual(json.loads(handle.readline()), ["playback", "model.ibs", "--column", "min",
                                                             "--rise", "5.5e-10", "--fall", "1.255e-08",
                                                             "--out", self.out])

    def test_unsolved(self):
        self.assertEqual(self.driver(FAKE_EXIT_MIN="3"), (None, "singular switching matrix at 1.2 ns"))
        with self.assertRaisesRegex(BenchError, "exited with 3 and gave no reason"):
            self.driver(FAKE_EXIT_MIN="3", FAKE_MESSAGE="matrix is singular")

    def test_other_exit(self):
        for code in ("1", "2", "101"):
            with self.subTest(code=code):
                with self.assertRaisesRegex(BenchError, f"exited with {code} .reading the model pad-tables: singular"):
                    self.driver(FAKE_EXIT_MIN=code)

    def test_no_file(self):
        with self.assertRaisesRegex(BenchError, "driver.sp: cannot read the driver"):
            self.driver(FAKE_NO_FILE="1")
        self.write(".subckt gpiov2_old pad vcc gnd\n.ends\n", "driver.sp")
        with self.assertRaisesRegex(BenchError, "driver.sp: cannot read the driver"):
            self.driver(FAKE_NO_FILE="1")

    def test_missing_program(self):
        with self.assertRaisesRegex(BenchError, "pad-tables: no such program"):
            playback.write_driver([os.path.join(self.folder.name, "target", "release", "pad-tables")], "model.ibs",
                                  "typ", 5.5e-10, 1.255e-8, self.out)


class Decks(unittest.TestCase):
    settings = {"header": "/run/header.spice", "netlist": "/run/cells.spice", "vccd": 1.8}

    def test_pad_deck(self):
        lines = playback.pad_deck(self.settings, "xpad pad", 3.0, 125.0, EDGE_TIME).splitlines()
        for line in (".include /run/header.spice", f".include {tables.clamp_fix()}", ".include /run/cells.spice",
                     "xpad pad", "vddio vddio 0 3", "vccd vccd 0 1.8", "voe_n oe_n 0 0",
                     "vout out 0 pwl(0 0 5e-10 0 6e-10 1.8 1.25e-08 1.8 1.26e-08 0)", "rseries pad a 25",
                     "tline a 0 b 0 z0=50 td=0.5n", "cload b 0 10p", ".options reltol=1e-4", "option temp = 125",
                     "tran 1e-11 2.455e-08 0 1e-10", "write playback.raw v(b) v(pad)"):
            self.assertIn(line, lines)
        self.assertLess(lines.index("option temp = 125"), lines.index("tran 1e-11 2.455e-08 0 1e-10"))

    def test_driver_deck(self):
        text = playback.driver_deck("/run/playback_max/driver.sp", "gpiov2_max", 3.6, EDGE_TIME)
        lines = text.splitlines()
        for line in (".include /run/playback_max/driver.sp", "xdrv pad vcc 0 gpiov2_max", "vcc vcc 0 3.6",
                     "rseries pad a 25", "tline a 0 b 0 z0=50 td=0.5n", "cload b 0 10p", ".options reltol=1e-4",
                     "tran 1e-11 2.455e-08 0 1e-10", "write playback.raw v(b) v(pad)"):
            self.assertIn(line, lines)
        self.assertNotIn("header", text)
        self.assertNotIn("option temp", text)


def raw_text(points):
    text = ("Title: * playback\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
            f"No. Points: {len(points)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(b)\tvoltage\n\t2\tv(pad)\tvoltage\n"
            "Values:\n")
    for index, (moment, value) in enumerate(points):
        text += f" {index}\t{moment!r}\n\t{value!r}\n\t{value!r}\n\n"
    return text


class FarEnd(Files):
    points = [(0.0, 0.0), (1e-9, 0.0), (2e-9, 3.3), (STOP, 3.3)]

    def test_read(self):
        self.write(raw_text(self.points), "playback.raw")
        log = self.write("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", "pad.log")
        times, values = playback.read_far_end(self.folder.name, log, STOP, 125.0)
        self.assertEqual((times, values), ([0.0, 1e-9, 2e-9, STOP], [0.0, 0.0, 3.3, 3.3]))

    def test_bad_run(self):
        good_log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
        cases = [
            (raw_text(self.points), "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", "ran at 25 C"),
            (raw_text(self.points), "Circuit: playback\n", "no analysis reports its temperature"),
            (raw_text(self.points), "Doing analysis at TEMP = x and TNOM = 27\n", "cannot read"),
            (raw_text(self.points), good_log + "Error: no such vector v(b)\n", "ngspice reports"),
            (raw_text(self.points[:-1]), good_log, "ends at 2e-09 s"),
            (raw_text(self.points).replace("v(b)", "v(a)"), good_log, "no v.b. vector"),
            (raw_text(self.points).replace("No. Points: 4", "No. Points: 5"), good_log, "playback.raw"),
        ]
        for raw, log, message in cases:
            with self.subTest(message=message):
                self.write(raw, "playback.raw")
                with self.assertRaisesRegex(BenchError, message):
                    playback.read_far_end(self.folder.name, self.write(log, "pad.log"), STOP, 125.0)

    def test_driver_run_needs_no_temperature(self):
        self.write(raw_text(self.points), "playback.raw")
        times, _ = playback.read_far_end(self.folder.name, self.write("Circuit: playback\n", "driver.log"), STOP)
        self.assertEqual(len(times), 4)


FAKE_NGSPICE = """import json, os, sys
words = [line.split() for line in open(sys.argv[-1])]
supply = next(float(word[3]) for word in words if word[:3] in (["vddio", "vddio", "0"], ["vcc", "vcc", "0"]))
temperature = next((float(word[-1]) for word in words if word[:2] == ["option", "temp"]), 27.0)
stop = float(next(word for word in words if word[:1] == ["tran"])[2])
rise, fall = (float(value) for value in os.environ["FAKE_ZEROS"].split())
folder = os.path.basename(os.getcwd())
points = json.loads(os.environ.get("FAKE_WAVES", "{}")).get(folder)
if points is None:
    early, late = json.loads(os.environ.get("FAKE_DELAYS", "{}")).get(folder, [1e-9, 1e-9])
    points = [[0.0, 0.0], [rise + early, 0.0], [rise + early + 1e-9, supply], [fall + late, supply],
              [fall + late + 1e-9, 0.0], [stop, 0.0]]
if "FAKE_IGNORE_TEMP" in os.environ:
    temperature = 25.0
print(f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000")
if folder == os.environ.get("FAKE_NO_RAW"):
    sys.exit(0)
with open("playback.raw", "w") as handle:
    handle.write("Title: fake\\nDate: today\\nPlotname: Transient Analysis\\nFlags: real\\nNo. Variables: 3\\n")
    handle.write(f"No. Points: {len(points)}\\nVariables:\\n\\t0\\ttime\\ttime\\n\\t1\\tv(b)\\tvoltage\\n")
    handle.write("\\t2\\tv(pad)\\tvoltage\\nValues:\\n")
    for index, (moment, value) in enumerate(points):
        handle.write(f" {index}\\t{moment!r}\\n\\t{value!r}\\n\\t{value!r}\\n\\n")
"""


class Bench(Files):
    def setUp(self):
        super().setUp()
        kept = mock.patch.object(tables, "KEPT", None)
        kept.start()
        self.addCleanup(kept.stop)
        folder = os.path.join(self.folder.name, "bin")
        fake = self.write(f"#!{sys.executable}\n" + FAKE_NGSPICE, os.path.join("bin", "ngspice"))
        os.chmod(fake, 0o755)
        ports = " ".join(tables.BIAS)
        self.runs = os.path.join(self.folder.name, "runs")
        self.calls = os.path.join(self.folder.name, "calls.jsonl")
        self.envelope = os.path.join(self.folder.name, "model.ibs")
        self.settings = {
            "PATH": folder + os.pathsep + os.environ.get("PATH", ""),
            "SIGNOFF_HEADER": self.write("* header\n", "header.spice"),
            "SIGNOFF_NETLIST": self.write(f".subckt {tables.CELL} {ports}\n.ends\n", "cells.spice"),
            "SIGNOFF_DIR": self.runs, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
            "SIGNOFF_VDDIO": "3.3", "FAKE_CALLS": self.calls,
            "FAKE_ZEROS": f"{ZEROS['rising']!r} {ZEROS['falling']!r}",
        }
        self.command = [sys.executable, self.write(FAKE_PAD_TABLES, "pad_tables.py")]
        self.models(CI_RANGES)

    def models(self, ranges, corner=None, model_type="3-state"):
        self.write(ibis_text(ranges=ranges, model_type=model_type), "model.ibs")
        self.write(corner or ibis_text(ranges=CI_RANGES, model_type=model_type), "model_tt.ibs")

    def bench(self, argv=None, **settings):
        argv = argv or ["playback.py", "--corner-model", self.envelope]
        environment = {key: value for key, value in dict(self.settings, **settings).items() if value is not None}
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(io.StringIO()) as output, \
                contextlib.redirect_stderr(io.StringIO()) as messages:
            for key, value in settings.items():
                if value is None:
                    os.environ.pop(key, None)
            code = playback.main(argv, self.command)
        self.messages = messages.getvalue()
        return code, output.getvalue()

    def figures(self, output):
        return dict((name, float(value)) for name, value in (line.split(" = ") for line in output.splitlines()))

    LATE = {"playback_typ": [1.03e-9, 1.03e-9], "playback_min": [1.03e-9, 1.03e-9],
            "playback_max": [1.03e-9, 1.03e-9]}

    def test_hand_calculation(self):
        # The pad's far end ramps from 0 to 3.3 V between 1 and 2 ns after each edge's zero, so it crosses 20 %
        # at 1.2 ns rising and 80 % at 1.2 ns falling. The pad deck drives DM 110, so the bound there is 5 % of
        # 1.2 ns rising, 60 ps, and 7.5 % falling, 90 ps. A driver 30 ps late gives 30 / 60 = 0.5 rising, more
        # than at 50 % (30 / 75) and 80 % (30 / 90), and 30 / 90 = 0.3333 falling. Late is within the min column
        # and past the max one.
        code, output = self.bench(FAKE_DELAYS=json.dumps(self.LATE))
        self.assertEqual(code, 0, self.messages)
        self.assertEqual(output, "playback_rising_ratio = 0.5\nplayback_falling_ratio = 0.3333\n"
                                 "bracket_min_rising_ratio = 0\nbracket_min_falling_ratio = 0\n"
                                 "bracket_max_rising_ratio = 0.5\nbracket_max_falling_ratio = 0.3333\n")
        self.assertIn("playback: rising 20 % typ against the pad at 3.3 V 25 C, pad 1200.0 ps, driver 1230.0 ps, "
                      "error +30.0 ps, bound 60.0 ps (5 % or 2 ps), ratio 0.5\n", self.messages)
        self.assertIn("playback: falling 80 % typ against the pad at 3.3 V 25 C, pad 1200.0 ps, driver 1230.0 ps, "
                      "error +30.0 ps, bound 90.0 ps (7.5 % or 2 ps), ratio 0.3333\n", self.messages)
        self.assertIn("playback: the pad runs in DM 110 (strong), so the bound is rising 5 %, falling 7.5 % of the "
                      "pad's delay or 2 ps\n", self.messages)
        self.assertEqual(len([line for line in self.messages.splitlines() if " ps), ratio " in line]), 18)
        self.assertIn("playback: 1 transistor and 3 driver transients in", self.messages)

    def test_mode_without_the_strong_pulldown(self):
        # The same runs against a pad deck in DM 011 hold the falling edge to 5 % as well, 30 / 60
        with mock.patch.dict(tables.BIAS, {"DM[2]": "0", "DM[1]": "vccd", "DM[0]": "vccd"}):
            code, output = self.bench(FAKE_DELAYS=json.dumps(self.LATE))
        self.assertEqual(code, 0, self.messages)
        self.assertEqual(output, "playback_rising_ratio = 0.5\nplayback_falling_ratio = 0.5\n"
                                 "bracket_min_rising_ratio = 0\nbracket_min_falling_ratio = 0\n"
                                 "bracket_max_rising_ratio = 0.5\nbracket_max_falling_ratio = 0.5\n")
        self.assertIn("DM 011 (pu_strong), so the bound is rising 5 %, falling 5 %", self.messages)

    def test_unknown_mode_stops_the_bench(self):
        for pins, message in (({"DM[2]": "0", "DM[1]": "0"}, "DM 000 is no output mode"),
                              ({"DM[1]": "vddio"}, "ties DM.1. to 'vddio'")):
            with self.subTest(pins=pins):
                with mock.patch.dict(tables.BIAS, pins):
                    code, output = self.bench()
                self.assertEqual((code, output), (1, ""))
                self.assertRegex(self.messages, "^playback: .*" + message)
                self.assertFalse(os.path.exists(self.runs))

    def test_ci_request_simulates_the_pad_once(self):
        code, _ = self.bench()
        self.assertEqual(code, 0, self.messages)
        self.assertEqual(sorted(os.listdir(self.runs)), ["playback_max", "playback_min", "playback_pad_3.3v_25c",
                                                         "playback_typ"])
        with open(self.calls) as handle:
            calls = [json.loads(line) for line in handle]
        self.assertEqual([call[3] for call in calls], ["typ", "min", "max"])
        self.assertEqual([call[1] for call in calls], [os.path.join(self.folder.name, "model_tt.ibs"),
                                                       self.envelope, self.envelope])
        for call in calls:
            self.assertEqual(call[4:8], ["--rise", tables.spice_number(ZEROS["rising"]),
                                         "--fall", tables.spice_number(ZEROS["falling"])])
        with open(os.path.join(self.runs, "playback_min", "driver.spice")) as handle:
            self.assertIn("xdrv pad vcc 0 gpiov2_min\n", handle.read())

    def test_every_supply_and_temperature_of_the_envelope(self):
        self.models(WIDE_RANGES)
        delays = {"playback_min": [1.01e-9, 1.01e-9], "playback_max": [0.99e-9, 0.99e-9]}
        code, output = self.bench(FAKE_DELAYS=json.dumps(delays))
        self.assertEqual(code, 0, self.messages)
        self.assertEqual(set(self.figures(output).values()), {0.0})
        pads = sorted(name for name in os.listdir(self.runs) if name.startswith("playback_pad_"))
        self.assertEqual(len(pads), 7)
        with open(os.path.join(self.runs, "playback_pad_3v_-40c", "pad.spice")) as handle:
            text = handle.read()
        self.assertIn("vddio vddio 0 3\n", text)
        self.assertIn("option temp = -40\n", text)
        with open(os.path.join(self.runs, "playback_max", "driver.spice")) as handle:
            self.assertIn("vcc vcc 0 3.6\n", handle.read())
        self.assertIn("playback: 7 transistor and 3 driver transients", self.messages)

    def test_bracket_fails_against_one_pad_run(self):
        self.models(WIDE_RANGES)
        delays = {"playback_pad_3v_125c": [1.1e-9, 1.1e-9], "playback_min": [1.05e-9, 1.05e-9]}
        code, output = self.bench(FAKE_DELAYS=json.dumps(delays))
        self.assertEqual(code, 0, self.messages)
        figures = self.figures(output)
        self.assertAlmostEqual(figures["bracket_min_rising_ratio"], round(50 / (0.05 * 1300), 4))
        self.assertAlmostEqual(figures["bracket_min_falling_ratio"], round(50 / (0.075 * 1300), 4))
        self.assertEqual(figures["bracket_max_rising_ratio"], 0.0)

    def test_vectors_of_an_earlier_run_are_not_read(self):
        self.assertEqual(self.bench()[0], 0, self.messages)
        for folder in ("playback_pad_3.3v_25c", "playback_max"):
            with self.subTest(folder=folder):
                code, output = self.bench(FAKE_NO_RAW=folder)
                self.assertEqual((code, output), (1, ""))
                self.assertIn(f"{folder}/playback.raw: cannot read the ngspice vectors", self.messages)

    def test_unsolved_column(self):
        code, output = self.bench(FAKE_EXIT_MIN="3")
        self.assertEqual(code, 0, self.messages)
        figures = self.figures(output)
        self.assertEqual((figures["bracket_min_rising_ratio"], figures["bracket_min_falling_ratio"]), (1000, 1000))
        self.assertEqual(figures["playback_rising_ratio"], 0.0)
        for edge in tables.EDGES:
            self.assertIn(f"playback: {edge} edge, min column against the pad at 3.3 V 25 C: the driver could not be "
                          "solved by pad-tables (singular switching matrix at 1.2 ns), ratio 1000\n", self.messages)
        self.assertIn("playback: 1 transistor and 2 driver transients", self.messages)

    def test_failed_pad_tables(self):
        code, output = self.bench(FAKE_EXIT_MAX="101")
        self.assertEqual((code, output), (1, ""))
        self.assertIn("exited with 101", self.messages)

    def test_driver_crossing_the_wrong_way(self):
        rise, fall = ZEROS["rising"], ZEROS["falling"]
        waves = {"playback_typ": [[0.0, 0.0], [rise + 1e-9, 0.0], [rise + 2e-9, 3.3], [fall - 0.2e-9, 3.3],
                                  [fall, 2.0], [fall + 0.5e-9, 3.3], [fall + 1e-9, 3.3], [fall + 2e-9, 0.0],
                                  [STOP, 0.0]]}
        code, output = self.bench(FAKE_WAVES=json.dumps(waves))
        self.assertEqual(code, 0, self.messages)
        figures = self.figures(output)
        self.assertEqual(figures["playback_falling_ratio"], 1000)
        self.assertAlmostEqual(figures["playback_rising_ratio"], 0)
        self.assertIn("playback: falling edge, typ column against the pad at 3.3 V 25 C: the driver crosses "
                      "2.64 V upward first", self.messages)

    def test_driver_that_never_falls(self):
        waves = {"playback_max": [[0.0, 0.0], [ZEROS["rising"] + 1e-9, 0.0], [ZEROS["rising"] + 2e-9, 3.3],
                                  [STOP, 3.3]]}
        code, output = self.bench(FAKE_WAVES=json.dumps(waves))
        self.assertEqual(code, 0, self.messages)
        self.assertEqual(self.figures(output)["bracket_max_falling_ratio"], 1000)
        self.assertIn("the driver never crosses 2.64 V", self.messages)

    def test_pad_that_never_rises(self):
        flat = [[0.0, 0.0], [1e-9, 0.0], [STOP, 0.0]]
        code, output = self.bench(FAKE_WAVES=json.dumps({"playback_pad_3.3v_25c": flat}))
        self.assertEqual((code, output), (1, ""))
        self.assertIn("the pad at 3.3 V 25 C on its rising edge never crosses 0.66 V", self.messages)

    def test_temperature_not_taken(self):
        self.models(WIDE_RANGES)
        code, _ = self.bench(FAKE_IGNORE_TEMP="1")
        self.assertEqual(code, 1)
        # The hot and cold runs go in parallel, and the first to end names its own temperature
        self.assertRegex(self.messages, r"an analysis ran at 25 C, not at (125|-40) C")

    def test_missing_settings(self):
        for name in ("SIGNOFF_VDDIO", "SIGNOFF_HEADER", "SIGNOFF_CORNER"):
            with self.subTest(name=name):
                code, output = self.bench(**{name: None})
                self.assertEqual((code, output), (1, ""))
                self.assertIn(name, self.messages)

    def test_garbled_or_missing_model(self):
        self.models(CI_RANGES, corner=ibis_text(ranges="[Voltage Range] 3.3 x 3.3\n[Temperature Range] 25 25 25\n"))
        code, _ = self.bench()
        self.assertEqual(code, 1)
        self.assertIn("model_tt.ibs", self.messages)
        os.remove(os.path.join(self.folder.name, "model_tt.ibs"))
        code, _ = self.bench()
        self.assertEqual(code, 1)
        self.assertIn("no model of corner tt", self.messages)

    def test_envelope_without_a_temperature(self):
        self.models("[Voltage Range] 3.3 3.3 3.3\n[Temperature Range] 25 NA 25\n")
        code, _ = self.bench()
        self.assertEqual(code, 1)
        self.assertIn("model.ibs: [Temperature Range] gives no min temperature", self.messages)

    def test_model_type(self):
        self.models(CI_RANGES, model_type="Open_drain")
        code, _ = self.bench()
        self.assertEqual(code, 1)
        self.assertIn("Model_type Open_drain is not 3-state", self.messages)

    def test_corner_point(self):
        code, _ = self.bench(SIGNOFF_TEMP="100")
        self.assertEqual(code, 1)
        self.assertIn("[Temperature Range] typ 25 C is not 100 C", self.messages)

    def test_missing_pad_tables(self):
        self.command = [os.path.join(self.folder.name, "target", "release", "pad-tables")]
        code, _ = self.bench()
        self.assertEqual(code, 1)
        self.assertIn("pad-tables: no such program", self.messages)

    def test_missing_ngspice(self):
        code, _ = self.bench(PATH=self.folder.name)
        self.assertEqual(code, 1)
        self.assertIn("ngspice is not on PATH", self.messages)

    def test_usage(self):
        for argv in (["playback.py"], ["playback.py", "--corner-model"], ["playback.py", "model.ibs"],
                     ["playback.py", "--corner-model", "a.ibs", "b.ibs"], ["playback.py", "--corner-model", "-x"]):
            with self.subTest(argv=argv):
                code, output = self.bench(argv)
                self.assertEqual((code, output), (2, ""))
                self.assertIn("usage: playback.py --corner-model ENVELOPE.ibs", self.messages)


if __name__ == "__main__":
    unittest.main()
