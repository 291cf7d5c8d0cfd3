"""Whole-macro bench run: the production trim at 27 C and 1.20 V, then the macro deck with that code."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bharm import trim

KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOG_FAULTS = ("Error", "error:", "Timestep too small", "singular matrix", "gmin stepping failed",
              "simulation aborted", "Simulation interrupted")


class MacroError(RuntimeError):
    pass


def figures(log):
    """The 'name = number' lines of a run, in order. A name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def check_log(log, required=()):
    """Raise on any sign of a failed simulation, or when a required figure is missing."""
    for fault in LOG_FAULTS:
        if fault in log:
            raise MacroError(f"ngspice log has '{fault}'")
    values = figures(log)
    missing = [name for name in required if name not in values]
    if missing:
        raise MacroError(f"no figure printed for {', '.join(missing)}")
    return values


def run_ngspice(folder, name, text, minutes):
    path = Path(folder) / name
    path.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                             timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MacroError(f"{name} ran past {minutes} minutes")
    log = run.stdout + run.stderr
    path.with_suffix(".log").write_text(log)
    if run.returncode != 0:
        raise MacroError(f"ngspice exited with {run.returncode} on {name}")
    return log


def trim_code(folder, header, netlist, load):
    """Sweep the 8 codes on the generator in retention at 27 C and 1.20 V and keep the nearest to 300 mV."""
    control = []
    for code in trim.CODES:
        control += trim.operating_point("sweep", code, trim.TRIM_TEMP, trim.TRIM_VDD, 0)
    text = trim.deck(header, netlist, load, trim.TRIM_VDD)
    start = text.index(".control\n") + len(".control\n")
    stop = text.index('echo "sweep done"')
    text = text[:start] + "\n".join(control) + "\n" + text[stop:]
    log = run_ngspice(folder, "trim.sp", text, minutes=10)
    check_log(log)
    if "sweep done" not in log:
        raise MacroError("trim sweep stopped early")
    points = trim.parse_points(log)
    sweep = [(code, points[("sweep", code, trim.TRIM_TEMP, trim.TRIM_VDD, 0)][0])
             for code in trim.CODES if ("sweep", code, trim.TRIM_TEMP, trim.TRIM_VDD, 0) in points]
    return trim.pick_code(sweep)


def macro_deck(bench, header, netlist, kit_cells, code):
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    levels = " ".join(f"trim_bit{bit}={(code >> bit) & 1}" for bit in range(3))
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {kit_cells}",
                      f".param {levels}", *body]) + "\n"


def required_figures(bench):
    """Every figure that the deck echoes, so that a missing one fails the run."""
    return sorted(set(re.findall(r'^echo "([A-Za-z_]\w*) = ', Path(bench).read_text(), re.M)))


def run(bench, root, minutes):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / KIT_CELLS
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(trim.spiceinit(folder))

    result = trim_code(folder, header, netlist, Path(root) / "benches" / "vbias_load.spice")
    print(f"trim_code = {result.code}")
    print(f"trim_vbias_mv = {result.volts * 1e3:.2f}")

    log = run_ngspice(folder, "macro.sp", macro_deck(bench, header, netlist, kit_cells, result.code), minutes)
    required = required_figures(bench)
    values = check_log(log, required)
    for name in required:
        print(f"{name} = {values[name]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="macro.py", description=__doc__)
    parser.add_argument("bench", help="whole-macro deck, from scripts/make_pattern_benches.py")
    parser.add_argument("--minutes", type=int, default=55)
    args = parser.parse_args(argv)
    try:
        run(args.bench, Path.cwd(), args.minutes)
        return 0
    except KeyError as name:
        print(f"macro: {name} is not set", file=sys.stderr)
        return 2
    except (MacroError, trim.TrimError, OSError) as problem:
        print(f"macro: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
