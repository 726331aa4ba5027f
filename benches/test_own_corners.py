import contextlib
import io
import json
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import own_corners
from own_corners import CornerError

LIBRARY_TEXT = """* model library
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.lib "other.spice" base
.endl tt

.lib ss
.include continuous/parameters_fet_ss.spice
.endl ss

.lib hl
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_high.spice
.endl hl

.lib tt_mm
.include continuous/parameters_fet_tt.spice
.endl tt_mm

.lib mc
.endl mc
"""

SIGNOFF_TEXT = """kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
params = {vddio = 3.3}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 100
params = {vddio = 3.0}

[library]
schematic = "$PDK_ROOT/cells.spice"
"""

FIGURES = "".join(f"{table}_ratio = 0.5\n{table}_worst_v = -3.3\n" for table in own_corners.tables.TABLES)
PLAYBACK_FIGURES = "".join(f"{name} = 0.5\n" for name in own_corners.playback.NAMES)


def figures(text=FIGURES, **changes):
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in text.splitlines())}
    values.update(changes)
    return values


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


class KitCorners(Files):
    def test_sections(self):
        corners = own_corners.kit_corners(self.write(LIBRARY_TEXT, "sky130.lib.spice"))
        self.assertEqual(corners, [("tt", "tt"), ("ss", "ss"), ("hl", "tt")])

    def test_installed_kit(self):
        pdk_root = os.environ.get("PDK_ROOT", "")
        self.assertTrue(pdk_root, "PDK_ROOT is not set")
        corners = own_corners.kit_corners(os.path.join(pdk_root, own_corners.LIBRARY))
        self.assertEqual(dict(corners), {"tt": "tt", "sf": "sf", "ff": "ff", "ss": "ss", "fs": "fs", "ll": "tt",
                                         "hh": "tt", "hl": "tt", "lh": "tt"})

    def test_garbled_library(self):
        cases = [
            (".lib\n", "cannot read"),
            (".lib tt extra words\n", "cannot read"),
            (".lib tt\n.lib ss\n", "cannot read"),
            (".endl tt\n", "closes no open section"),
            (".lib tt\n.include parameters_fet_tt.spice\n.endl ss\n", "closes no open section"),
            (".lib tt\n.include parameters_fet_tt.spice\n", "section tt has no .endl"),
            (".lib tt_mm\n.endl tt_mm\n.lib mc\n.endl mc\n", "kit names no corner"),
            ("* no section at all\n", "kit names no corner"),
            (".lib TT\n.include parameters_fet_tt.spice\n.endl TT\n", "not a plain lowercase"),
            (".lib tt\n.include parameters_res_nom.spice\n.endl tt\n", "no parameters_fet"),
        ]
        for text, message in cases:
            with self.subTest(text=text):
                with self.assertRaisesRegex(CornerError, "sky130.lib.spice.*" + message):
                    own_corners.kit_corners(self.write(text, "sky130.lib.spice"))

    def test_missing_library(self):
        with self.assertRaisesRegex(CornerError, "gone.spice: cannot read"):
            own_corners.kit_corners(os.path.join(self.folder.name, "gone.spice"))


class SignoffFile(Files):
    def test_corners_left_to_run(self):
        path = self.write(SIGNOFF_TEXT, "gpiov2.toml")
        config = own_corners.read_signoff(path)
        names = own_corners.signoff_corners(config, path)
        self.assertEqual(names, ["tt", "ss"])
        kit = [("tt", "tt"), ("ss", "ss"), ("hl", "tt"), ("lh", "tt")]
        self.assertEqual(own_corners.own_corners(kit, names, path), [("hl", "tt"), ("lh", "tt")])
        self.assertEqual(own_corners.typical(config, path), (25, 1.8, 3.3))

    def test_nothing_left(self):
        with self.assertRaisesRegex(CornerError, r"every kit corner \(tt ss\).*none is left"):
            own_corners.own_corners([("tt", "tt"), ("ss", "ss")], ["ss", "tt", "ll"], "gpiov2.toml")

    def test_garbled_or_missing_file(self):
        with self.assertRaisesRegex(CornerError, "gpiov2.toml"):
            own_corners.read_signoff(self.write(SIGNOFF_TEXT.replace("vdd = 1.8", "vdd = "), "gpiov2.toml"))
        with self.assertRaisesRegex(CornerError, "gone.toml: cannot read"):
            own_corners.read_signoff(os.path.join(self.folder.name, "gone.toml"))

    def test_corners_without_names(self):
        for config in ({}, {"corner": []}, {"corner": [{"process": "tt"}]}, {"corner": [{"name": ""}]}):
            with self.subTest(config=config):
                with self.assertRaisesRegex(CornerError, "gpiov2.toml"):
                    own_corners.signoff_corners(config, "gpiov2.toml")

    def test_typical_values(self):
        good = {"name": "tt", "vdd": 1.8, "temp": 25, "params": {"vddio": 3.3}}
        cases = [dict(good, name="ss"), {key: value for key, value in good.items() if key != "temp"},
                 dict(good, params={}), dict(good, vdd="1.8"), dict(good, temp=True)]
        for corner in cases:
            with self.subTest(corner=corner):
                with self.assertRaisesRegex(CornerError, "gpiov2.toml"):
                    own_corners.typical({"corner": [corner]}, "gpiov2.toml")

    def test_schematic(self):
        netlist = self.write("* cells\n", os.path.join("pdk", "cells.spice"))
        pdk_root = os.path.dirname(netlist)
        config = {"library": {"schematic": "$PDK_ROOT/cells.spice"}}
        self.assertEqual(own_corners.schematic(config, "gpiov2.toml", pdk_root, self.folder.name), netlist)
        cases = [({}, "no schematic"), ({"library": {"schematic": "$PDK_ROOT/gone.spice"}}, "gone.spice: no such"),
                 ({"library": {"schematic": "$FLOW_HOME/cells.spice"}}, "cannot expand")]
        for config, message in cases:
            with self.subTest(config=config):
                with self.assertRaisesRegex(CornerError, message):
                    own_corners.schematic(config, "gpiov2.toml", pdk_root, self.folder.name)


class Header(unittest.TestCase):
    def test_text(self):
        text = own_corners.header_text("/kit/sky130.lib.spice", "hl", 25, 1.8, 3.3)
        self.assertEqual(text, '* hl corner of the kit library\n.lib "/kit/sky130.lib.spice" hl\n.temp 25\n'
                               '.param vdd=1.8\n.param vddio=3.3\n')

    def test_environment(self):
        environment = own_corners.bench_environment({"PATH": "/bin"}, "hl", "tt", "/out/hl", "/out/hl/header.spice",
                                                    "/kit/cells.spice", 25, 1.8, 3.3)
        self.assertEqual(environment, {"PATH": "/bin", "SIGNOFF_HEADER": "/out/hl/header.spice",
                                       "SIGNOFF_NETLIST": "/kit/cells.spice", "SIGNOFF_DIR": "/out/hl",
                                       "SIGNOFF_CORNER": "hl", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                                       "SIGNOFF_TEMP": "25", "SIGNOFF_VDDIO": "3.3"})


class Figures(unittest.TestCase):
    def test_values(self):
        self.assertEqual(own_corners.read_figures(FIGURES + "\n"), figures())

    def test_garbled(self):
        for text in ("pulldown_ratio 0.5\n", "pulldown_ratio = nan\n", "pulldown_ratio = x\n",
                     "pulldown_ratio = 0.5\npulldown_ratio = 0.6\n", "tables: 30 operating points\n"):
            with self.subTest(text=text):
                with self.assertRaises(CornerError):
                    own_corners.read_figures(text)


class Verdict(unittest.TestCase):
    def result(self, corner="hl", failure=None, **changes):
        return {"corner": corner, "bench": "tables", "figures": {} if failure else figures(**changes),
                "failure": failure}

    def played(self, corner="hl", failure=None, **changes):
        values = {} if failure else figures(PLAYBACK_FIGURES, **changes)
        return {"corner": corner, "bench": "playback", "figures": values, "failure": failure}

    def test_limit(self):
        self.assertEqual(own_corners.verdict([self.result(pullup_ratio=1.0)]), [])
        failures = own_corners.verdict([self.result(pullup_ratio=1.0001)])
        self.assertEqual(failures, ["hl: pullup_ratio = 1, over 1"])

    def test_one_corner_fails_in_both_orders(self):
        good, bad = self.result("hl"), self.result("lh", gnd_clamp_ratio=1.2)
        for results in ([good, bad], [bad, good]):
            with self.subTest(first=results[0]["corner"]):
                self.assertEqual(own_corners.verdict(results), ["lh: gnd_clamp_ratio = 1.2, over 1"])

    def test_missing_figures(self):
        for name in ("power_clamp_ratio", "pulldown_worst_v"):
            with self.subTest(name=name):
                result = self.result()
                del result["figures"][name]
                self.assertEqual(own_corners.verdict([result]), [f"hl: the tables bench printed no {name}"])
        result = self.result()
        result["figures"] = {}
        self.assertEqual(own_corners.verdict([result]), ["hl: the tables bench printed no figure"])

    def test_failed_run(self):
        self.assertEqual(own_corners.verdict([self.result(failure="exited with 1")]),
                         ["hl: the tables bench exited with 1"])
        self.assertEqual(own_corners.verdict([self.played(failure="did not finish in 3600 s")]),
                         ["hl: the playback bench did not finish in 3600 s"])

    def test_playback_limit(self):
        for name in own_corners.playback.NAMES:
            with self.subTest(name=name):
                self.assertEqual(own_corners.verdict([self.played(**{name: 1.0})]), [])
                self.assertEqual(own_corners.verdict([self.played(**{name: 1.0001})]), [f"hl: {name} = 1, over 1"])
                self.assertEqual(own_corners.verdict([self.played(**{name: 1000.0})]),
                                 [f"hl: {name} = 1000, over 1"])

    def test_playback_fails_in_both_orders(self):
        good, bad = self.result("hl"), self.played("hl", bracket_min_falling_ratio=1.5)
        for results in ([good, bad], [bad, good]):
            with self.subTest(first=results[0]["bench"]):
                self.assertEqual(own_corners.verdict(results), ["hl: bracket_min_falling_ratio = 1.5, over 1"])

    def test_missing_playback_figures(self):
        for name in own_corners.playback.NAMES:
            with self.subTest(name=name):
                result = self.played()
                del result["figures"][name]
                self.assertEqual(own_corners.verdict([result]), [f"hl: the playback bench printed no {name}"])
        result = self.played()
        result["figures"] = {}
        self.assertEqual(own_corners.verdict([result]), ["hl: the playback bench printed no figure"])

    def test_report(self):
        text = own_corners.report_text([
            self.result("hl", pullup_ratio=1.25), self.played("hl", playback_rising_ratio=1.25),
            self.result("lh", failure="exited with 1"), self.played("lh", failure="exited with 1"),
        ])
        self.assertIn("| hl | [Pullup] | 1.25 | -3.3 V |", text)
        self.assertIn("| lh | all | exited with 1 | |", text)
        self.assertIn("| hl | playback_rising_ratio | 1.25 |\n", text)
        self.assertIn("| lh | all | exited with 1 |\n", text)
        result = self.result()
        del result["figures"]["pulldown_ratio"]
        self.assertIn("| hl | [Pulldown] | missing | -3.3 V |", own_corners.report_text([result]))
        result = self.played()
        del result["figures"]["bracket_max_rising_ratio"]
        self.assertIn("| hl | bracket_max_rising_ratio | missing |", own_corners.report_text([result]))


class Runs(Files):
    def run_python(self, code, timeout=30):
        return own_corners.run_corner("hl", [sys.executable, "-c", code], dict(os.environ), self.folder.name, timeout)

    def test_figures_of_a_run(self):
        result = self.run_python(f"print({FIGURES!r})")
        self.assertEqual(result, {"corner": "hl", "figures": figures(), "failure": None})

    def test_failed_run(self):
        result = self.run_python(f"import sys; print({FIGURES!r}); sys.exit(3)")
        self.assertEqual((result["figures"], result["failure"]), ({}, "exited with 3"))

    def test_unread_output(self):
        result = self.run_python("print('tables: hello')")
        self.assertIn("bad figure", result["failure"])

    def test_time_out(self):
        result = self.run_python("import time; time.sleep(30)", timeout=0.5)
        self.assertEqual(result["failure"], "did not finish in 0.5 s")

    def test_missing_program(self):
        result = own_corners.run_corner("hl", [os.path.join(self.folder.name, "none")], {}, self.folder.name)
        self.assertIn("cannot start", result["failure"])


FAKE_BENCH = """import json, os, sys
corner, bench = os.environ["SIGNOFF_CORNER"], sys.argv[1]
names = ("HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "VDDIO")
told = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
with open(os.path.join(told["DIR"], f"told_{bench}.json"), "w") as handle:
    json.dump(dict(told, cwd=os.getcwd(), argv=sys.argv[1:]), handle)
with open(os.environ["FAKE_ORDER"], "a") as handle:
    handle.write(f"{corner} {bench}\\n")
print(os.environ.get(f"FAKE_OUTPUT_{corner.upper()}_{bench.upper()}", ""), end="")
sys.exit(int(os.environ.get(f"FAKE_CODE_{corner.upper()}_{bench.upper()}", "0")))
"""


class Main(Files):
    def setUp(self):
        super().setUp()
        self.root = os.path.join(self.folder.name, "project")
        self.pdk = os.path.join(self.folder.name, "pdk")
        self.library = self.write(LIBRARY_TEXT.replace(".lib ss\n", ".lib lh\n").replace(".endl ss", ".endl lh"),
                                  os.path.join("pdk", own_corners.LIBRARY))
        self.write("* cells\n", os.path.join("pdk", "cells.spice"))
        self.write(SIGNOFF_TEXT, os.path.join("project", own_corners.SIGNOFF_FILE))
        fake = self.write(FAKE_BENCH, "bench.py")
        self.benches = {"tables": [sys.executable, fake, "tables", "--part", "iv"],
                        "playback": [sys.executable, fake, "playback"]}
        self.order = os.path.join(self.folder.name, "order.txt")
        self.settings = {"PDK_ROOT": self.pdk, "FAKE_ORDER": self.order, "FAKE_OUTPUT_HL_TABLES": FIGURES,
                         "FAKE_OUTPUT_LH_TABLES": FIGURES, "FAKE_OUTPUT_HL_PLAYBACK": PLAYBACK_FIGURES,
                         "FAKE_OUTPUT_LH_PLAYBACK": PLAYBACK_FIGURES}

    def main(self, **settings):
        with mock.patch.dict(os.environ, dict(self.settings, **settings)), \
                contextlib.redirect_stdout(io.StringIO()) as output, \
                contextlib.redirect_stderr(io.StringIO()) as messages:
            code = own_corners.main(["own_corners.py", "model.ibs"], self.root, self.benches)
        self.messages = messages.getvalue()
        return code, output.getvalue()

    def report(self):
        with open(os.path.join(self.root, own_corners.REPORT)) as handle:
            return handle.read()

    def test_corners_pass(self):
        code, output = self.main()
        self.assertEqual(code, 0, self.messages)
        self.assertIn("hl: pulldown_ratio = 0.5\n", output)
        self.assertIn("lh: power_clamp_worst_v = -3.3\n", output)
        self.assertIn("hl: bracket_max_falling_ratio = 0.5\n", output)
        self.assertIn("| lh | [POWER Clamp] | 0.5 | -3.3 V |", self.report())
        self.assertIn("| lh | playback_falling_ratio | 0.5 |", self.report())
        self.assertNotIn("| tt |", self.report())
        with open(self.order) as handle:
            self.assertEqual(handle.read().splitlines(), ["lh tables", "lh playback", "hl tables", "hl playback"])

        folder = os.path.join(self.root, own_corners.OUTPUT, "hl")
        with open(os.path.join(folder, "header.spice")) as handle:
            self.assertEqual(handle.read(), own_corners.header_text(self.library, "hl", 25, 1.8, 3.3))
        told = {"HEADER": os.path.join(folder, "header.spice"), "DIR": folder,
                "NETLIST": os.path.join(self.pdk, "cells.spice"), "CORNER": "hl", "PROCESS": "tt",
                "VDD": "1.8", "TEMP": "25", "VDDIO": "3.3", "cwd": self.root}
        for bench, argv in (("tables", ["tables", "--part", "iv"]), ("playback", ["playback"])):
            with open(os.path.join(folder, f"told_{bench}.json")) as handle:
                self.assertEqual(json.load(handle), dict(told, argv=argv))

    def test_default_commands(self):
        envelope = os.path.abspath("model.ibs")
        commands = own_corners.commands("model.ibs")
        self.assertEqual(commands["tables"][1:], [os.path.join(own_corners.HERE, "tables.py"), "--part", "iv",
                                                  "--corner-model", envelope])
        self.assertEqual(commands["playback"][1:], [os.path.join(own_corners.HERE, "playback.py"),
                                                    "--corner-model", envelope])

    def test_ratio_past_the_limit(self):
        code, _ = self.main(FAKE_OUTPUT_LH_TABLES=FIGURES.replace("pullup_ratio = 0.5", "pullup_ratio = 1.001"))
        self.assertEqual(code, 1)
        self.assertIn("lh: pullup_ratio = 1.001, over 1", self.messages)
        self.assertIn("| lh | [Pullup] | 1.001 |", self.report())

    def test_playback_ratio_past_the_limit(self):
        text = PLAYBACK_FIGURES.replace("bracket_max_falling_ratio = 0.5", "bracket_max_falling_ratio = 1.001")
        code, _ = self.main(FAKE_OUTPUT_LH_PLAYBACK=text)
        self.assertEqual(code, 1)
        self.assertIn("lh: bracket_max_falling_ratio = 1.001, over 1", self.messages)
        self.assertIn("| lh | bracket_max_falling_ratio | 1.001 |", self.report())
        code, _ = self.main(FAKE_OUTPUT_LH_PLAYBACK=text.replace("1.001", "1"))
        self.assertEqual(code, 0, self.messages)

    def test_missing_figure(self):
        code, _ = self.main(FAKE_OUTPUT_HL_TABLES=FIGURES.replace("gnd_clamp_ratio = 0.5\n", ""))
        self.assertEqual(code, 1)
        self.assertIn("hl: the tables bench printed no gnd_clamp_ratio", self.messages)
        code, _ = self.main(FAKE_OUTPUT_HL_TABLES="")
        self.assertEqual(code, 1)
        self.assertIn("hl: the tables bench printed no figure", self.messages)

    def test_missing_playback_figure(self):
        code, _ = self.main(FAKE_OUTPUT_HL_PLAYBACK=PLAYBACK_FIGURES.replace("playback_rising_ratio = 0.5\n", ""))
        self.assertEqual(code, 1)
        self.assertIn("hl: the playback bench printed no playback_rising_ratio", self.messages)
        self.assertIn("| hl | playback_rising_ratio | missing |", self.report())
        code, _ = self.main(FAKE_OUTPUT_LH_PLAYBACK="")
        self.assertEqual(code, 1)
        self.assertIn("lh: the playback bench printed no figure", self.messages)

    def test_failing_bench_run(self):
        code, _ = self.main(FAKE_CODE_HL_TABLES="1", FAKE_CODE_LH_PLAYBACK="2")
        self.assertEqual(code, 1)
        self.assertIn("hl: the tables bench exited with 1", self.messages)
        self.assertIn("lh: the playback bench exited with 2", self.messages)
        self.assertNotIn("hl: the playback bench", self.messages)
        self.assertIn("| hl | all | exited with 1 | |", self.report())
        self.assertIn("| lh | all | exited with 2 |\n", self.report())

    def test_nothing_to_run(self):
        self.write(SIGNOFF_TEXT + '\n[[corner]]\nname = "hl"\n[[corner]]\nname = "lh"\n',
                   os.path.join("project", own_corners.SIGNOFF_FILE))
        code, _ = self.main()
        self.assertEqual(code, 1)
        self.assertIn("none is left to run", self.messages)

    def test_usage_and_setting(self):
        with contextlib.redirect_stderr(io.StringIO()) as messages:
            self.assertEqual(own_corners.main(["own_corners.py"]), 2)
            self.assertEqual(own_corners.main(["own_corners.py", "--help"]), 2)
        self.assertIn("usage", messages.getvalue())
        code, _ = self.main(PDK_ROOT="")
        self.assertEqual(code, 1)
        self.assertIn("PDK_ROOT is not set", self.messages)
        code, _ = self.main(PDK_ROOT=os.path.join(self.folder.name, "nokit"))
        self.assertEqual(code, 1)
        self.assertIn("nokit", self.messages)


if __name__ == "__main__":
    unittest.main()
