"""The I-V tables and the playback bench at the kit corners that signoff cannot express."""

import math
import os
import re
import signal
import subprocess
import sys
import tomllib

import playback
import tables

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LIBRARY = os.path.join("sky130A", "libs.tech", "combined", "sky130.lib.spice")
SIGNOFF_FILE = os.path.join("signoff", "gpiov2.toml")
OUTPUT = os.path.join("build", "own_corners")
REPORT = os.path.join("build", "report", "own_corners.md")
LIMIT = 1.0
TIMEOUT = 3600
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
BENCHES = ("tables", "playback")


class CornerError(Exception):
    pass


# Kit corners

def kit_corners(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CornerError(f"{path}: cannot read the model library ({error.strerror})")

    sections, name, process = [], None, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        card = words[0].lower() if words else ""
        if card == ".lib":
            # .lib FILE SECTION calls into a library, .lib NAME opens a section of this one
            if len(words) == 3:
                continue
            if len(words) != 2 or name is not None:
                raise CornerError(f"{path}:{number}: cannot read {line.strip()!r}")
            name, process = words[1], None
        elif card == ".endl":
            if name is None or words[1:] not in ([], [name]):
                raise CornerError(f"{path}:{number}: {line.strip()!r} closes no open section")
            sections.append((name, process))
            name = None
        elif name is not None and process is None:
            match = re.search(r"parameters_fet_(\w+)\.spice", line)
            if match:
                process = match.group(1)
    if name is not None:
        raise CornerError(f"{path}: section {name} has no .endl")

    corners = [(name, process) for name, process in sections if not name.endswith("_mm") and name != "mc"]
    if not corners:
        raise CornerError(f"{path}: every .lib section is a _mm or mc one, so the kit names no corner")
    for name, process in corners:
        if not tables.CORNER_NAME.fullmatch(name):
            raise CornerError(f"{path}: section {name!r} is not a plain lowercase corner name")
        if process is None:
            raise CornerError(f"{path}: section {name} loads no parameters_fet file, so its transistors are unknown")
    return corners


# Signoff configuration

def read_signoff(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CornerError(f"{path}: cannot read the signoff configuration ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}")


def signoff_corners(config, path):
    corners = config.get("corner")
    if not isinstance(corners, list) or not corners:
        raise CornerError(f"{path}: no [[corner]]")
    names = []
    for corner in corners:
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name:
            raise CornerError(f"{path}: a [[corner]] has no name")
        names.append(name)
    return names


def typical(config, path):
    for corner in config.get("corner", []):
        if isinstance(corner, dict) and corner.get("name") == "tt":
            params = corner.get("params")
            values = (corner.get("temp"), corner.get("vdd"), params.get("vddio") if isinstance(params, dict) else None)
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
                raise CornerError(f"{path}: corner tt lacks a number for temp, vdd or params.vddio")
            return values
    raise CornerError(f"{path}: no [[corner]] named tt to take temp, vdd and vddio from")


def schematic(config, path, pdk_root, root):
    library = config.get("library")
    written = library.get("schematic") if isinstance(library, dict) else None
    if not isinstance(written, str) or not written:
        raise CornerError(f"{path}: [library] has no schematic")
    netlist = written.replace("$PDK_ROOT", pdk_root)
    if "$" in netlist:
        raise CornerError(f"{path}: cannot expand the schematic {written!r}")
    netlist = os.path.join(root, netlist)
    if not os.path.isfile(netlist):
        raise CornerError(f"{netlist}: no such file")
    return netlist


def own_corners(kit, signed, path):
    corners = [(name, process) for name, process in kit if name not in signed]
    if not corners:
        names = " ".join(name for name, _ in kit)
        raise CornerError(f"every kit corner ({names}) is a [[corner]] of {path}, so none is left to run here")
    return corners


# Bench runs

def header_text(library, corner, temp, vdd, vddio):
    return "\n".join([
        f"* {corner} corner of the kit library",
        f'.lib "{library}" {corner}',
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddio={vddio}",
        "",
    ])


def bench_environment(base, corner, process, folder, header, netlist, temp, vdd, vddio):
    return dict(base, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder, SIGNOFF_CORNER=corner,
                SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_VDDIO=str(vddio))


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise CornerError(f"cannot read {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CornerError(f"{match.group(1)} is {match.group(2)!r}")
        if match.group(1) in figures:
            raise CornerError(f"{match.group(1)} is printed twice")
        figures[match.group(1)] = value
    return figures


def run_corner(corner, command, environment, root, timeout=TIMEOUT):
    result = {"corner": corner, "figures": {}, "failure": None}
    try:
        process = subprocess.Popen(command, cwd=root, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, text=True, start_new_session=True)
    except OSError as error:
        result["failure"] = f"cannot start {command[0]} ({error.strerror})"
        return result

    # The bench's ngspice runs are its own children, so a time-out ends the whole process group
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        process.communicate()
        result["failure"] = f"did not finish in {timeout:g} s"
        return result

    if process.returncode != 0:
        result["failure"] = f"exited with {process.returncode}"
        return result
    try:
        result["figures"] = read_figures(output)
    except CornerError as error:
        result["failure"] = f"printed a bad figure: {error}"
    return result


# Verdict and report

def expected(bench):
    """Figures a bench must print, and those of them held to the limit."""
    if bench == "tables":
        names = [name for table in tables.TABLES for name in (f"{table}_ratio", f"{table}_worst_v")]
        return names, [f"{table}_ratio" for table in tables.TABLES]
    return list(playback.NAMES), list(playback.NAMES)


def verdict(results):
    failures = []
    for result in results:
        corner, bench, figures = result["corner"], result["bench"], result["figures"]
        if result["failure"]:
            failures.append(f"{corner}: the {bench} bench {result['failure']}")
            continue
        if not figures:
            failures.append(f"{corner}: the {bench} bench printed no figure")
            continue
        names, ratios = expected(bench)
        for name in names:
            if name not in figures:
                failures.append(f"{corner}: the {bench} bench printed no {name}")
            elif name in ratios and not figures[name] <= LIMIT:
                failures.append(f"{corner}: {name} = {figures[name]:.4g}, over {LIMIT:g}")
    return failures


def report_text(results):
    lines = ["# I-V tables and playback at the kit corners beyond signoff", "",
             f"A ratio over {LIMIT:g} fails, as in the spec rows of signoff.", "", "## I-V tables", "",
             "| corner | table | worst ratio | worst voltage |", "| --- | --- | --- | --- |"]
    for result in (result for result in results if result["bench"] == "tables"):
        corner, figures = result["corner"], result["figures"]
        if result["failure"] or not figures:
            lines.append(f"| {corner} | all | {result['failure'] or 'no figure'} | |")
            continue
        for table in tables.TABLES:
            ratio, voltage = figures.get(f"{table}_ratio"), figures.get(f"{table}_worst_v")
            ratio_text = "missing" if ratio is None else f"{ratio:.4g}"
            voltage_text = "missing" if voltage is None else f"{voltage:.6g} V"
            lines.append(f"| {corner} | {tables.TITLES[table]} | {ratio_text} | {voltage_text} |")

    lines += ["", "## Playback", "", "| corner | figure | worst ratio |", "| --- | --- | --- |"]
    for result in (result for result in results if result["bench"] == "playback"):
        corner, figures = result["corner"], result["figures"]
        if result["failure"] or not figures:
            lines.append(f"| {corner} | all | {result['failure'] or 'no figure'} |")
            continue
        for name in playback.NAMES:
            ratio = figures.get(name)
            lines.append(f"| {corner} | {name} | {'missing' if ratio is None else f'{ratio:.4g}'} |")
    return "\n".join(lines) + "\n"


# Main

def commands(envelope):
    model = os.path.abspath(envelope)
    return {"tables": [sys.executable, os.path.join(HERE, "tables.py"), "--part", "iv", "--corner-model", model],
            "playback": [sys.executable, os.path.join(HERE, "playback.py"), "--corner-model", model]}


def run(envelope, pdk_root, root, benches=None):
    library = os.path.join(root, pdk_root, LIBRARY)
    signoff_path = os.path.join(root, SIGNOFF_FILE)
    kit = kit_corners(library)
    config = read_signoff(signoff_path)
    corners = own_corners(kit, signoff_corners(config, signoff_path), signoff_path)
    temp, vdd, vddio = typical(config, signoff_path)
    netlist = schematic(config, signoff_path, pdk_root, root)
    benches = benches or commands(envelope)

    # One bench run at a time, as each already keeps several ngspice processes busy
    results = []
    for corner, process in corners:
        folder = os.path.join(root, OUTPUT, corner)
        header = os.path.join(folder, "header.spice")
        try:
            os.makedirs(folder, exist_ok=True)
            with open(header, "w") as handle:
                handle.write(header_text(library, corner, temp, vdd, vddio))
        except OSError as error:
            raise CornerError(f"{header}: cannot write the header ({error.strerror})")
        print(f"own_corners: corner {corner}, transistors {process}", file=sys.stderr, flush=True)
        environment = bench_environment(os.environ, corner, process, folder, header, netlist, temp, vdd, vddio)
        for bench in BENCHES:
            result = dict(run_corner(corner, benches[bench], environment, root), bench=bench)
            for name, value in result["figures"].items():
                print(f"{corner}: {name} = {value:.6g}", flush=True)
            results.append(result)

    report = os.path.join(root, REPORT)
    try:
        os.makedirs(os.path.dirname(report), exist_ok=True)
        with open(report, "w") as handle:
            handle.write(report_text(results))
    except OSError as error:
        raise CornerError(f"{report}: cannot write the report ({error.strerror})")
    return results


def main(argv, root=ROOT, benches=None):
    if len(argv) != 2 or argv[1].startswith("-"):
        print("usage: own_corners.py ENVELOPE.ibs", file=sys.stderr)
        return 2
    try:
        pdk_root = os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise CornerError("PDK_ROOT is not set")
        results = run(argv[1], pdk_root, root, benches)
    except CornerError as error:
        print(f"own_corners: {error}", file=sys.stderr)
        return 1

    failures = verdict(results)
    for failure in failures:
        print(f"own_corners: {failure}", file=sys.stderr)
    names = " ".join(dict.fromkeys(result["corner"] for result in results))
    if failures:
        print(f"own_corners: FAIL at {names}", file=sys.stderr)
        return 1
    print(f"own_corners: every ratio within {LIMIT:g} at {names}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
