import contextlib
import gzip
import io
import json
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import own_corners
import playback
import tables
import test_playback
from tables import BenchError
from test_tables import ibis_text

VERSION = "** ngspice-45 : Circuit level simulation program"
LIBRARY = """* models
.lib tt
.include models/fet.spice
.endl tt
.lib ss
.include models/gone.spice
.endl ss
"""
FET = """* transistors
.include "params.spice"
.model nfet nmos level=1
"""
PARAMS = ".param width=1\n"
JOBS = [("off", 0.0), ("low", 1.0)]

FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then
    echo "******"
    echo "** ngspice-45 : fake"
    exit 0
fi
echo "$PWD" >> "$FAKE_CALLS"
echo "value = ${FAKE_VALUE:-1.5}"
echo "1 2 3" > out.raw
exit ${FAKE_CODE:-0}
"""


class Tree(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.base = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text, name, base=None):
        path = os.path.join(base or self.base, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def project(self, base):
        """A kit, a signoff header and a clamp file under base, as a fault copy has them at its own path."""
        library = self.write(LIBRARY, os.path.join("kit", "lib.spice"), base)
        self.write(FET, os.path.join("kit", "models", "fet.spice"), base)
        self.write(PARAMS, os.path.join("kit", "models", "params.spice"), base)
        ports = " ".join(tables.BIAS)
        header = own_corners.header_text(library, "tt", 25, 1.8, 3.3)
        return {
            "header": self.write(header, os.path.join("run", "header.spice"), base),
            "netlist": self.write(f".subckt {tables.CELL} {ports}\n.ends\n", os.path.join("run", "cells.spice"), base),
            "fix": self.write("* clamp\n", os.path.join("benches", "clamp_fix.spice"), base),
            "dir": os.path.join(base, "run", "iv"),
        }

    def deck(self, files, jobs=JOBS):
        line = tables.instance(files["netlist"], tables.read_ports(files["netlist"]))
        return tables.deck(files["header"], files["fix"], files["netlist"], line, 3.3, 1.8, jobs)

    def key(self, files, text=None, version=VERSION):
        run = tables.Run("iv", files["dir"], text or self.deck(files), 60, None, keep=())
        return tables.Kept(os.path.join(self.base, "kept"), version).key(run)


class Keys(Tree):
    def setUp(self):
        super().setUp()
        self.files = self.project(os.path.join(self.base, "one"))

    def test_same_deck_and_files(self):
        self.assertEqual(self.key(self.files), self.key(self.files))

    def test_deck_differs_by_one_byte(self):
        text = self.deck(self.files)
        changed = text.replace("vddio vddio 0 3.3", "vddio vddio 0 3.4")
        self.assertEqual(len(changed), len(text))
        self.assertNotEqual(self.key(self.files, changed), self.key(self.files, text))

    def test_included_file_differs_by_one_byte(self):
        before = self.key(self.files)
        kit = os.path.join(self.base, "one", "kit")
        for path in (self.files["header"], self.files["netlist"], self.files["fix"], os.path.join(kit, "lib.spice"),
                     os.path.join(kit, "models", "fet.spice"), os.path.join(kit, "models", "params.spice")):
            with self.subTest(path=os.path.relpath(path, self.base)):
                with open(path) as handle:
                    text = handle.read()
                changed = text[:-2] + ("0" if text[-2] != "0" else "1") + text[-1:]
                self.write(changed, path)
                self.assertNotEqual(self.key(self.files), before)
                self.write(text, path)
                self.assertEqual(self.key(self.files), before)

    def test_same_files_at_another_path(self):
        other = self.project(os.path.join(self.base, "copy", "elsewhere"))
        self.assertNotEqual(self.deck(other), self.deck(self.files))
        self.assertEqual(self.key(other), self.key(self.files))

    def test_version_line(self):
        self.assertNotEqual(self.key(self.files, version="** ngspice-44 : Circuit level simulation program"),
                            self.key(self.files))

    def test_section_names_and_missing_files(self):
        kept = tables.Kept(self.base, VERSION)
        library = os.path.join(self.base, "one", "kit", "lib.spice")
        text = kept.keyed_text(LIBRARY, os.path.dirname(library))
        self.assertIn(".lib tt\n", text)
        self.assertIn(".include missing models/gone.spice\n", text)
        fet = kept.file_digest(os.path.join(self.base, "one", "kit", "models", "fet.spice"))
        self.assertIn(f".include sha256 {fet}\n", text)

    def test_include_loop(self):
        path = self.write("* loop\n.include loop.spice\n", "loop.spice")
        self.assertEqual(tables.Kept(self.base, VERSION).file_digest(path),
                         tables.Kept(self.base, VERSION).file_digest(path))


class Entries(Tree):
    def setUp(self):
        super().setUp()
        self.kept = os.path.join(self.base, "kept")
        self.calls = os.path.join(self.base, "calls")
        fake = self.write(FAKE_NGSPICE, os.path.join("bin", "ngspice"))
        os.chmod(fake, 0o755)
        path = os.path.dirname(fake) + os.pathsep + os.environ.get("PATH", "")
        for patch in (mock.patch.dict(os.environ, {"PATH": path, "FAKE_CALLS": self.calls}),
                      mock.patch.object(tables, "KEPT", self.kept), mock.patch.object(tables, "POLL_SECONDS", 0.01)):
            patch.start()
            self.addCleanup(patch.stop)

    def run_once(self, base="one", text=None):
        header = self.write("* header\n", os.path.join(base, "header.spice"))
        folder = os.path.join(self.base, base, "run")

        def read(log):
            with open(os.path.join(folder, "out.raw")) as handle:
                return tables.read_printed(log, "value"), handle.read()

        run = tables.Run("job", folder, text or f"* deck\n.include {header}\n.end\n", 30, read, keep=("out.raw",))
        with contextlib.redirect_stderr(io.StringIO()) as messages:
            result = tables.run_all([run])
        self.messages = messages.getvalue()
        return result[0]

    def simulated(self):
        if not os.path.exists(self.calls):
            return []
        with open(self.calls) as handle:
            return [os.path.relpath(line.strip(), self.base) for line in handle]

    def entries(self):
        return sorted(os.listdir(self.kept)) if os.path.isdir(self.kept) else []

    def test_kept_run_is_used_at_another_path(self):
        self.assertEqual(self.run_once(), (1.5, "1 2 3\n"))
        self.assertIn("0 of 1 transistor runs taken", self.messages)
        self.assertEqual(len(self.entries()), 1)
        self.assertTrue(self.entries()[0].endswith(".json.gz"))
        self.assertEqual(self.run_once("copy"), (1.5, "1 2 3\n"))
        self.assertIn("1 of 1 transistor runs taken", self.messages)
        self.assertEqual(self.simulated(), [os.path.join("one", "run")])
        with open(os.path.join(self.base, "copy", "run", "job.spice")) as handle:
            self.assertIn("copy/header.spice", handle.read())

    def test_changed_deck_is_simulated(self):
        self.run_once()
        self.run_once("copy", "* other deck\n.end\n")
        self.assertEqual(self.simulated(), [os.path.join("one", "run"), os.path.join("copy", "run")])
        self.assertEqual(len(self.entries()), 2)

    def test_damaged_entry_fails(self):
        self.run_once()
        entry = os.path.join(self.kept, self.entries()[0])
        with open(entry, "rb") as handle:
            good = handle.read()
        key = os.path.basename(entry).split(".")[0]
        files = {"job.log": "value = 1.5\n", "out.raw": "1 2 3\n"}

        def packed(value):
            return gzip.compress(json.dumps(value).encode())

        cases = {
            "truncated": good[:len(good) // 2],
            "garbled": good[:12] + bytes(byte ^ 0x55 for byte in good[12:-8]) + good[-8:],
            "empty": b"",
            "not JSON": gzip.compress(b"{\"format\": "),
            "other key": packed({"format": tables.KEPT_FORMAT, "key": "0" * 64, "files": files}),
            "file missing": packed({"format": tables.KEPT_FORMAT, "key": key, "files": {"job.log": "value = 1.5\n"}}),
            "unreadable log": packed({"format": tables.KEPT_FORMAT, "key": key,
                                      "files": dict(files, **{"job.log": "value = nan\n"})}),
        }
        for name, data in cases.items():
            with self.subTest(name):
                with open(entry, "wb") as handle:
                    handle.write(data)
                with self.assertRaises(BenchError) as caught:
                    self.run_once("copy")
                self.assertIn(entry, str(caught.exception))
                self.assertIn("kept run of", str(caught.exception))
                with open(entry, "rb") as handle:
                    self.assertEqual(handle.read(), data)
                self.assertEqual(self.simulated(), [os.path.join("one", "run")])

    def test_failed_run_is_not_kept(self):
        for settings, message in (({"FAKE_CODE": "1"}, "exited with 1"), ({"FAKE_VALUE": "nan"}, "value is 'nan'")):
            with self.subTest(message), mock.patch.dict(os.environ, settings):
                with self.assertRaisesRegex(BenchError, message):
                    self.run_once()
                self.assertEqual(self.entries(), [])

    def test_interrupted_store_leaves_no_entry(self):
        with mock.patch.object(os, "replace", side_effect=KeyboardInterrupt):
            with self.assertRaises(KeyboardInterrupt):
                self.run_once()
        self.assertEqual(self.entries(), [])
        self.run_once()
        self.assertEqual(len(self.entries()), 1)

    def test_runs_without_keep_are_not_kept(self):
        folder = os.path.join(self.base, "driver")
        run = tables.Run("driver", folder, "* driver\n.end\n", 30, lambda log: tables.read_printed(log, "value"))
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(tables.run_all([run]), [1.5])
            self.assertEqual(tables.run_all([run]), [1.5])
        self.assertEqual(self.entries(), [])
        self.assertEqual(len(self.simulated()), 2)


class Playback(Tree):
    """A planted fault that leaves the pad runs alone simulates only the drivers again."""

    def setUp(self):
        super().setUp()
        self.calls = os.path.join(self.base, "calls")
        program = self.write(f"#!{sys.executable}\n" + test_playback.FAKE_NGSPICE, "fake_ngspice.py")
        fake = self.write(f"""#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake"; exit 0; fi
basename "$PWD" >> {self.calls}
exec {sys.executable} {program} "$@"
""", os.path.join("bin", "ngspice"))
        os.chmod(fake, 0o755)
        self.path = os.path.dirname(fake) + os.pathsep + os.environ.get("PATH", "")
        self.command = [sys.executable, self.write(test_playback.FAKE_PAD_TABLES, "pad_tables.py")]
        for patch in (mock.patch.object(tables, "KEPT", os.path.join(self.base, "kept")),
                      mock.patch.object(tables, "POLL_SECONDS", 0.01)):
            patch.start()
            self.addCleanup(patch.stop)

    def bench(self, base, delays):
        ports = " ".join(tables.BIAS)
        envelope = self.write(ibis_text(ranges=test_playback.WIDE_RANGES), os.path.join(base, "model.ibs"))
        self.write(ibis_text(ranges=test_playback.CI_RANGES), os.path.join(base, "model_tt.ibs"))
        settings = {
            "PATH": self.path, "FAKE_CALLS": os.path.join(self.base, "driver_calls"),
            "FAKE_ZEROS": f"{test_playback.ZEROS['rising']!r} {test_playback.ZEROS['falling']!r}",
            "FAKE_DELAYS": json.dumps(delays),
            "SIGNOFF_HEADER": self.write("* header\n", os.path.join(base, "header.spice")),
            "SIGNOFF_NETLIST": self.write(f".subckt {tables.CELL} {ports}\n.ends\n", os.path.join(base, "cells.spice")),
            "SIGNOFF_DIR": os.path.join(self.base, base, "runs"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "25", "SIGNOFF_VDDIO": "3.3",
        }
        with mock.patch.dict(os.environ, settings), contextlib.redirect_stdout(io.StringIO()) as output, \
                contextlib.redirect_stderr(io.StringIO()) as messages:
            code = playback.main(["playback.py", "--corner-model", envelope], self.command)
        self.assertEqual(code, 0, messages.getvalue())
        with open(self.calls) as handle:
            calls = handle.read().split()
        os.remove(self.calls)
        return output.getvalue(), calls, messages.getvalue()

    def test_only_the_drivers_run_again(self):
        clean, calls, _ = self.bench("clean", {})
        self.assertEqual(len([call for call in calls if call.startswith("playback_pad_")]), 7)
        self.assertEqual(sorted(call for call in calls if not call.startswith("playback_pad_")),
                         ["playback_max", "playback_min", "playback_typ"])

        faulty, calls, messages = self.bench("fault", {"playback_typ": [1.2e-9, 1.2e-9]})
        self.assertEqual(sorted(calls), ["playback_max", "playback_min", "playback_typ"])
        self.assertIn("kept runs: 7 of 7 transistor runs taken", messages)
        self.assertNotEqual(faulty, clean)
        figures = dict(line.split(" = ") for line in faulty.splitlines())
        self.assertGreater(float(figures["playback_rising_ratio"]), 1)


class SecondSimulation(Tree):
    """One I-V deck of the tables bench on the kit at tt, 3.3 V and 25 C, about 20 s of ngspice on one core.
    The kept result, read in a copy at other paths, must give every current exactly as the fresh run did."""

    POINTS = {("off", 0.0), ("low", 1.65), ("high", 1.65)}

    def settings(self, base, library, netlist):
        folder = os.path.join(self.base, base)
        return {"header": self.write(own_corners.header_text(library, "tt", 25, 1.8, 3.3), "header.spice", folder),
                "netlist": shutil.copy(netlist, os.path.join(folder, "cells.spice")),
                "fix": shutil.copy(tables.clamp_fix(), os.path.join(folder, "clamp_fix.spice")),
                "dir": os.path.join(folder, "runs"), "vddio": 3.3, "vccd": 1.8}

    def currents(self, settings):
        line = tables.instance(settings["netlist"], tables.read_ports(settings["netlist"]))
        with mock.patch.object(tables, "clamp_fix", return_value=settings["fix"]), \
                contextlib.redirect_stderr(io.StringIO()) as messages:
            runs = tables.iv_runs(settings, line, self.POINTS)
            self.assertEqual(len(runs), 1)
            currents = tables.run_all(runs)[0]
        return currents, runs[0], messages.getvalue()

    def test_kept_run_gives_the_same_currents(self):
        pdk_root = os.environ.get("PDK_ROOT", "")
        self.assertTrue(pdk_root, "PDK_ROOT is not set")
        self.assertTrue(shutil.which("ngspice"), "ngspice is not on PATH")
        library = os.path.join(pdk_root, own_corners.LIBRARY)
        netlist = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_io", "spice", "sky130_fd_io.spice")
        with mock.patch.object(tables, "KEPT", os.path.join(self.base, "kept")), \
                mock.patch.object(tables, "MAX_RUNS", 1):
            fresh, run, messages = self.currents(self.settings("clean", library, netlist))
            self.assertIn("0 of 1 transistor runs taken", messages)
            with mock.patch.object(tables.Run, "start", side_effect=AssertionError("simulated again")):
                again, copy, messages = self.currents(self.settings("fault", library, netlist))
            self.assertIn("1 of 1 transistor runs taken", messages)

        self.assertEqual(set(fresh), {(state, tables.key(pad)) for state, pad in self.POINTS})
        self.assertTrue(all(value != 0 for value in fresh.values()))
        self.assertEqual(again, fresh)
        with open(run.log, "rb") as one, open(copy.log, "rb") as other:
            self.assertEqual(one.read(), other.read())


if __name__ == "__main__":
    unittest.main()
