import contextlib
import io
import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import compare
from tables import BenchError

# Pulldown full scale 66 mA at pad 3.3 V, pullup 33 mA at pad 0, GND clamp 300 mA at -1 V, POWER clamp 200 mA
IV_ROWS = {
    "pulldown": [("-3.3", "-66m"), ("0", "0"), ("0.1", "2m"), ("0.825", "16.5m"), ("1.65", "33m"),
                 ("2.475", "49.5m"), ("3.3", "66m"), ("6.6", "132m")],
    "pullup": [("-3.3", "33m"), ("0", "0"), ("0.1", "-1m"), ("1.65", "-16.5m"), ("3.3", "-33m"), ("6.6", "-66m")],
    "gnd_clamp": [("-3.3", "-3.3"), ("-1", "-300m"), ("-0.5", "-1m"), ("0", "0"), ("3.3", "0")],
    "power_clamp": [("-3.3", "1.8"), ("-1", "200m"), ("-0.5", "1m"), ("0", "0")],
}
TITLES = {"pulldown": "[Pulldown]", "pullup": "[Pullup]", "gnd_clamp": "[GND Clamp]",
          "power_clamp": "[POWER Clamp]"}

# Edges of 1.5 V over 1 ns from 0.5 ns: 20, 50 and 80 % at 0.7, 1.0 and 1.3 ns
WAVE_ROWS = {
    ("rising", "0"): [(0, 0), (0.5e-9, 0), (1.0e-9, 0.75), (1.5e-9, 1.5), (3e-9, 1.5)],
    ("rising", "3.3"): [(0, 1.8), (0.5e-9, 1.8), (1.0e-9, 2.55), (1.5e-9, 3.3), (3e-9, 3.3)],
    ("falling", "0"): [(0, 1.5), (0.5e-9, 1.5), (1.0e-9, 0.75), (1.5e-9, 0), (3e-9, 0)],
    ("falling", "3.3"): [(0, 3.3), (0.5e-9, 3.3), (1.0e-9, 2.55), (1.5e-9, 1.8), (3e-9, 1.8)],
}

HEAD = """[IBIS Ver]          5.1
[File Name]         {name}
[File Rev]          0.1
[Notes]             Generated file, do not edit.
                    V-T tables start at the 50 % point of a 100 ps OUT edge.
|
[Component]         sky130_fd_io__top_gpiov2
[Manufacturer]      SkyWater sky130 (characterised with ngspice)
[Pin]               signal_name  model_name
PAD                 PAD          gpiov2_strong_fast
|
[Model]             gpiov2_strong_fast
Model_type          3-state
Polarity            Non-Inverting
Enable              Active-Low
|                   typ       min       max
C_comp              {c_comp}  {c_comp}  {c_comp}
|
|                   typ  min  max
[Voltage Range]     3.3  3.3  3.3
[Temperature Range] 25   25   25
|
"""


def number(value):
    return value if isinstance(value, str) else f"{value:.12g}"


def model_text(name="model.ibs", iv=None, waves=None, ramp=("1.2/600p", "1.8/900p"), c_comp="600f",
               skip=(), bare=()):
    iv = {**IV_ROWS, **(iv or {})}
    waves = {**WAVE_ROWS, **(waves or {})}
    text = HEAD.format(name=name, c_comp=c_comp)
    for table, rows in iv.items():
        if table in skip:
            continue
        text += f"{TITLES[table]}\n| voltage I(typ) I(min) I(max)\n"
        for voltage, current in rows:
            extremes = "NA NA" if table in bare else f"{number(current)} {number(current)}"
            text += f"{number(voltage)} {number(current)} {extremes}\n"
        text += "|\n"
    text += (f"[Ramp]\n| variable typ min max\ndV/dt_r {ramp[0]} {ramp[0]} {ramp[0]}\n"
             f"dV/dt_f {ramp[1]} {ramp[1]} {ramp[1]}\nR_load = 50\n|\n")
    for (edge, fixture), rows in waves.items():
        if (edge, fixture) in skip:
            continue
        text += (f"[{edge.title()} Waveform]\nR_fixture = 50\nV_fixture = {fixture}\n"
                 f"V_fixture_min = {fixture}\nV_fixture_max = {fixture}\n| time V(typ) V(min) V(max)\n")
        text += "".join(f"{number(moment)} {number(level)} {number(level)} {number(level)}\n"
                        for moment, level in rows)
        text += "|\n"
    return text + "[End]\n"


def shifted(rows, delay):
    # The first and last rows stay, since every V-T table of a file must end at the same time
    return [rows[0]] + [(moment + delay, level) for moment, level in rows[1:-1]] + [rows[-1]]


def replaced(rows, axis, value):
    return [(row[0], value) if row[0] == axis else row for row in rows]


class Builds(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        for side in ("before", "after"):
            os.makedirs(os.path.join(self.folder.name, side))

    def tearDown(self):
        self.folder.cleanup()

    def path(self, side, name="model.ibs"):
        return os.path.join(self.folder.name, side, name)

    def write(self, side, text, name="model.ibs"):
        with open(self.path(side, name), "w") as handle:
            handle.write(text)
        return self.path(side, name)

    def pair(self, after, before=None):
        old = self.write("before", before if before is not None else model_text())
        new = self.write("after", after)
        return old, new

    def worst(self, after, kind, before=None):
        summary = compare.compare(*self.pair(after, before))
        return compare.worst([item for item in summary["entries"] if item["kind"] == kind])

    def run_main(self, before, after):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = compare.main(["compare.py", before, after])
        return code, output.getvalue(), errors.getvalue()

    def assertFails(self, before, after, pattern):
        code, output, errors = self.run_main(before, after)
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertRegex(errors, pattern)


class Sample(unittest.TestCase):
    def test_sample_against_itself(self):
        # Every figure of a model against itself is exactly 0, the interpolation included
        sample = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "samples", "ci",
                              "gpiov2_strong_fast.ibs")
        summary = compare.compare(sample, sample)
        self.assertEqual({item["kind"] for item in summary["entries"]}, set(compare.KINDS))
        self.assertEqual(max(item["ratio"] for item in summary["entries"]), 0.0)
        self.assertEqual((summary["same files"], summary["same rows"]), (1, summary["rows"]))


class Currents(Builds):
    def pulldown(self, voltage, current):
        return model_text(iv={"pulldown": replaced(IV_ROWS["pulldown"], voltage, current)})

    def test_same_model(self):
        summary = compare.compare(*self.pair(model_text()))
        self.assertEqual(max(item["ratio"] for item in summary["entries"]), 0.0)

    def test_relative_side(self):
        # 0.5 mA on 33 mA, bound 5 % of 33 mA over 1 % of 66 mA
        chosen = self.worst(self.pulldown("1.65", "33.5m"), "pulldown")
        self.assertAlmostEqual(chosen["ratio"], 0.5e-3 / 1.65e-3, places=9)
        self.assertIn("typ, 1.65 V", chosen["where"])

    def test_floor_side(self):
        # 0.33 mA on 2 mA, bound 1 % of the 66 mA full scale
        chosen = self.worst(self.pulldown("0.1", "2.33m"), "pulldown")
        self.assertAlmostEqual(chosen["ratio"], 0.5, places=9)
        self.assertIn("0.1 V", chosen["where"])

    def test_pullup_full_scale_at_pad_zero(self):
        # Full scale 33 mA at table voltage 3.3 V, not the 66 mA at 6.6 V
        rows = replaced(IV_ROWS["pullup"], "0.1", "-1.165m")
        chosen = self.worst(model_text(iv={"pullup": rows}), "pullup")
        self.assertAlmostEqual(chosen["ratio"], 0.165e-3 / 0.33e-3, places=9)

    def test_clamp_full_scales_one_volt_beyond_the_rail(self):
        cases = {"gnd_clamp": ("-0.5", "500u", 1.5e-3 / 3e-3), "power_clamp": ("-0.5", "2m", 1e-3 / 2e-3)}
        for table, (voltage, current, expected) in cases.items():
            with self.subTest(table=table):
                rows = replaced(IV_ROWS[table], voltage, current)
                chosen = self.worst(model_text(iv={table: rows}), table)
                self.assertAlmostEqual(chosen["ratio"], expected, places=9)

    def test_just_past_and_inside(self):
        for current, past in (("34.7m", True), ("34.6m", False)):
            with self.subTest(current=current):
                chosen = self.worst(self.pulldown("1.65", current), "pulldown")
                self.assertEqual(chosen["ratio"] > 1, past)
                self.assertAlmostEqual(chosen["ratio"], (float(current[:-1]) - 33) / 1.65, places=9)

    def test_row_only_after(self):
        # The before table is read at 1.2 V between its own rows, 24 mA
        rows = sorted(IV_ROWS["pulldown"] + [("1.2", "24.6m")], key=lambda row: float(row[0]))
        chosen = self.worst(model_text(iv={"pulldown": rows}), "pulldown")
        self.assertAlmostEqual(chosen["ratio"], 0.6e-3 / 1.2e-3, places=9)
        self.assertIn("1.2 V", chosen["where"])

    def test_row_only_before(self):
        rows = [row for row in IV_ROWS["pulldown"] if row[0] != "0.825"]
        before = model_text(iv={"pulldown": replaced(IV_ROWS["pulldown"], "0.825", "17.325m")})
        chosen = self.worst(model_text(iv={"pulldown": rows}), "pulldown", before)
        self.assertAlmostEqual(chosen["ratio"], 0.825e-3 / 0.86625e-3, places=9)
        self.assertIn("0.825 V", chosen["where"])

    def test_worst_in_both_orders(self):
        # 0.5 mA at 1.65 V is 0.303 of its bound, 2 mA at 2.475 V is 0.808
        for small, large in (("1.65", "2.475"), ("2.475", "1.65")):
            with self.subTest(large=large):
                steps = {"1.65": 33e-3, "2.475": 49.5e-3}
                currents = {small: steps[small] + 0.5e-3, large: steps[large] + 2e-3}
                rows = [(voltage, currents.get(voltage, current)) for voltage, current in IV_ROWS["pulldown"]]
                chosen = self.worst(model_text(iv={"pulldown": rows}), "pulldown")
                self.assertIn(f"typ, {large} V", chosen["where"])
                self.assertAlmostEqual(chosen["ratio"], 2e-3 / (0.05 * steps[large]), places=9)

    def test_min_column_alone(self):
        after = model_text().replace("1.65 33m 33m 33m", "1.65 33m 34m 33m")
        chosen = self.worst(after, "pulldown")
        self.assertIn("min, 1.65 V", chosen["where"])
        self.assertAlmostEqual(chosen["ratio"], 1 / 1.65, places=9)


class Waveforms(Builds):
    def rising(self, rows):
        return model_text(waves={("rising", "0"): rows})

    def test_crossing_moved(self):
        # 20 ps later: 20 % at 0.7 ns has the tightest bound, 35 ps
        chosen = self.worst(self.rising(shifted(WAVE_ROWS[("rising", "0")], 20e-12)), "crossing")
        self.assertAlmostEqual(chosen["ratio"], 20 / 35, places=6)
        self.assertIn("[Rising Waveform] into VSSIO, typ, 20 %", chosen["where"])

    def test_rows_at_equal_times(self):
        # The same 20 ps on a 1.5 V/ns edge is 30 mV at equal times, against 1 % of the 1.5 V swing
        chosen = self.worst(self.rising(shifted(WAVE_ROWS[("rising", "0")], 20e-12)), "wave_rows")
        self.assertAlmostEqual(chosen["ratio"], 2.0, places=6)

    def test_crossing_floor(self):
        # Crossings at 18, 30 and 42 ps, the first two bound by the 2 ps floor
        rows = [(0, 0), (10e-12, 0), (50e-12, 1.5), (3e-9, 1.5)]
        chosen = self.worst(self.rising(shifted(rows, 1e-12)), "crossing", self.rising(rows))
        self.assertAlmostEqual(chosen["ratio"], 0.5, places=6)
        self.assertIn("20 %", chosen["where"])

    def test_crossing_just_past_and_inside(self):
        for delay, past in ((36e-12, True), (34e-12, False)):
            with self.subTest(delay=delay):
                chosen = self.worst(self.rising(shifted(WAVE_ROWS[("rising", "0")], delay)), "crossing")
                self.assertEqual(chosen["ratio"] > 1, past)
                self.assertAlmostEqual(chosen["ratio"], delay / 35e-12, places=6)

    def test_row_just_past_and_inside(self):
        for level, past in ((0.7651, True), (0.7649, False)):
            with self.subTest(level=level):
                chosen = self.worst(self.rising(replaced(WAVE_ROWS[("rising", "0")], 1e-9, level)), "wave_rows")
                self.assertEqual(chosen["ratio"] > 1, past)
                self.assertAlmostEqual(chosen["ratio"], (level - 0.75) / 0.015, places=6)
                self.assertIn("1 ns", chosen["where"])

    def test_worst_in_both_orders(self):
        falling = WAVE_ROWS[("falling", "3.3")]
        for later in ("rising", "falling"):
            with self.subTest(later=later):
                rising = shifted(WAVE_ROWS[("rising", "0")], 30e-12 if later == "rising" else 10e-12)
                other = shifted(falling, 30e-12 if later == "falling" else 10e-12)
                after = model_text(waves={("rising", "0"): rising, ("falling", "3.3"): other})
                chosen = self.worst(after, "crossing")
                self.assertIn(f"[{later.title()} Waveform]", chosen["where"])
                self.assertAlmostEqual(chosen["ratio"], 30 / 35, places=6)

    def test_never_crosses(self):
        old, new = self.pair(self.rising([(0, 0), (1e-9, 0), (3e-9, 0)]))
        self.assertFails(old, new, r"after.*\[Rising Waveform\] into VSSIO typ never crosses 20 %")


class Ramps(Builds):
    def test_five_percent_is_one(self):
        chosen = self.worst(model_text(ramp=("1.26/600p", "1.8/900p")), "ramp")
        self.assertEqual(chosen["ratio"], 1.0)
        self.assertIn("dV/dt_r typ", chosen["where"])

    def test_just_past_and_inside(self):
        for rate, past in (("1.8915/900p", True), ("1.8885/900p", False)):
            with self.subTest(rate=rate):
                chosen = self.worst(model_text(ramp=("1.2/600p", rate)), "ramp")
                self.assertEqual(chosen["ratio"] > 1, past)
                self.assertAlmostEqual(chosen["ratio"], abs(float(rate[:6]) - 1.8) / 0.09, places=9)
                self.assertIn("dV/dt_f", chosen["where"])

    def test_worst_in_both_orders(self):
        for ramp, edge in ((("1.23/600p", "1.89/900p"), "dV/dt_f"), (("1.26/600p", "1.845/900p"), "dV/dt_r")):
            with self.subTest(edge=edge):
                chosen = self.worst(model_text(ramp=ramp), "ramp")
                self.assertIn(edge, chosen["where"])
                self.assertAlmostEqual(chosen["ratio"], 1.0, places=9)

    def test_c_comp(self):
        for value, expected in (("630f", 1.0), ("615f", 0.5), ("585f", 0.5)):
            with self.subTest(value=value):
                chosen = self.worst(model_text(c_comp=value), "c_comp")
                self.assertAlmostEqual(chosen["ratio"], expected, places=9)


class Output(Builds):
    def test_lines_and_counts(self):
        after = model_text().replace("1.65 33m 33m 33m", "1.65 33.5m 33.5m 33.5m")
        self.write("before", model_text(name="a.ibs"), "a.ibs")
        self.write("after", model_text(name="a.ibs"), "a.ibs")
        self.pair(after)
        code, output, errors = self.run_main(os.path.join(self.folder.name, "before"),
                                             os.path.join(self.folder.name, "after"))
        self.assertEqual(code, 0, errors)
        lines = output.splitlines()
        self.assertIn("no time shift", lines[0])
        self.assertEqual(len([line for line in lines if line.startswith(("a.ibs: ", "model.ibs: "))]),
                         2 * len(compare.KINDS))
        self.assertRegex(output, r"a\.ibs: pulldown ratio = 0 at typ")
        self.assertRegex(output, r"worst pulldown ratio = 0\.303 in model\.ibs at typ, 1\.65 V")
        self.assertIn("byte-equal files = 1 of 2", lines)
        self.assertIn("byte-equal table rows = 85 of 86", lines)

    def test_worst_file_in_both_orders(self):
        for larger in ("a.ibs", "b.ibs"):
            with self.subTest(larger=larger):
                for name in ("a.ibs", "b.ibs"):
                    current = "34m" if name == larger else "33.5m"
                    self.write("before", model_text(name=name), name)
                    self.write("after", model_text(name=name, iv={"pulldown": replaced(
                        IV_ROWS["pulldown"], "1.65", current)}), name)
                code, output, errors = self.run_main(os.path.join(self.folder.name, "before"),
                                                     os.path.join(self.folder.name, "after"))
                self.assertEqual(code, 0, errors)
                self.assertRegex(output, rf"worst pulldown ratio = 0\.6061 in {re.escape(larger)} at")

    def test_other_window_is_noted(self):
        longer = {key: rows[:-1] + [(4e-9, rows[-1][1])] for key, rows in WAVE_ROWS.items()}
        code, output, errors = self.run_main(*self.pair(model_text(waves=longer)))
        self.assertEqual(code, 0, errors)
        self.assertIn("note: model.ibs: V-T tables end at 4 ns after and 3 ns before", output)
        self.assertIn("worst wave_rows ratio = 0 ", output)

    def test_past_one_is_a_figure_not_a_failure(self):
        code, output, errors = self.run_main(*self.pair(model_text(c_comp="700f")))
        self.assertEqual(code, 0, errors)
        self.assertIn("worst c_comp ratio = 3.333", output)


class Failures(Builds):
    def folders(self):
        return os.path.join(self.folder.name, "before"), os.path.join(self.folder.name, "after")

    def test_missing_file(self):
        self.pair(model_text())
        self.write("before", model_text(), "other.ibs")
        self.assertFails(*self.folders(), r"other\.ibs is not in .*after")

    def test_missing_file_before(self):
        self.pair(model_text())
        self.write("after", model_text(), "other.ibs")
        self.assertFails(*self.folders(), r"other\.ibs is not in .*before")

    def test_missing_path(self):
        old, _ = self.pair(model_text())
        self.assertFails(old, self.path("after", "none.ibs"), r"none\.ibs: no such file or folder")

    def test_file_against_folder(self):
        old, _ = self.pair(model_text())
        self.assertFails(old, self.folders()[1], "not both folders or both files")

    def test_unreadable_file(self):
        self.write("before", model_text())
        os.makedirs(self.path("after"))
        self.assertFails(*self.folders(), r"model\.ibs: cannot read the model")

    def test_missing_table(self):
        self.assertFails(*self.pair(model_text(skip=("gnd_clamp",))), r"after.*no \[GND Clamp\] table")

    def test_missing_wave_table(self):
        self.assertFails(*self.pair(model_text(skip=(("falling", "3.3"),))),
                         r"after.*no \[Falling Waveform\] with V_fixture = 3\.3")

    def test_missing_column(self):
        self.assertFails(*self.pair(model_text(bare=("pulldown",))),
                         r"after.*\[Pulldown\] has no min column, and the other build has one")
        self.assertFails(*self.pair(model_text(), model_text(bare=("pulldown",))),
                         r"before.*\[Pulldown\] has no min column")

    def test_column_in_neither(self):
        bare = model_text(bare=("pullup",))
        summary = compare.compare(*self.pair(bare, bare))
        where = [item["where"] for item in summary["entries"] if item["kind"] == "pullup"]
        self.assertTrue(where and all(text.startswith("typ, ") for text in where))

    def test_garbled_number(self):
        self.assertFails(*self.pair(model_text().replace("1.65 33m 33m 33m", "1.65 3..3m 33m 33m")),
                         r"after.*model\.ibs:\d+: not a number: '3\.\.3m'")

    def test_garbled_ramp(self):
        self.assertFails(*self.pair(model_text(ramp=("1.2/600p", "1.8x900p"))), r"after.*dv/dt_f")

    def test_unordered_rows(self):
        rows = IV_ROWS["pulldown"][:]
        rows[3], rows[4] = rows[4], rows[3]
        self.assertFails(*self.pair(model_text(iv={"pulldown": rows})),
                         r"\[Pulldown\] row at 0\.825 V does not follow 1\.65 V")

    def test_usage(self):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            self.assertEqual(compare.main(["compare.py", "one"]), 2)
        self.assertIn("usage", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
