"""Bench run behind a trimmed VBIAS: the production trim at 27 C and 1.20 V, then the deck with that code."""

import argparse
import os
import re
import resource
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


def child_cpu_seconds():
    """User and system CPU time of this process's ended children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, text, minutes):
    path = Path(folder) / name
    path.write_text(text)
    before = child_cpu_seconds()
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                             timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MacroError(f"{name} ran past {minutes} minutes")
    log = run.stdout + run.stderr
    # ngspice 45 prints no CPU time (its 'analysis time' is wall time, which depends on the load of the
    # machine), so the run's own CPU time goes into its log and to stderr, where no figure is read
    cpu = child_cpu_seconds() - before
    log += f"\nngspice CPU time of {name}: {cpu:.1f} s (user and system)\n"
    print(f"ngspice CPU time of {name}: {cpu:.1f} s", file=sys.stderr)
    path.with_suffix(".log").write_text(log)
    if run.returncode != 0:
        raise MacroError(f"ngspice exited with {run.returncode} on {name}")
    return log


def sweep_run(folder, header, netlist, load, control):
    """The generator deck at the trim's supply with these control lines, run as trim.sp: its points."""
    text = trim.deck(header, netlist, load, trim.TRIM_VDD)
    start = text.index(".control\n") + len(".control\n")
    stop = text.index('echo "sweep done"')
    text = text[:start] + "\n".join(control) + "\n" + text[stop:]
    log = run_ngspice(folder, "trim.sp", text, minutes=10)
    check_log(log)
    if "sweep done" not in log:
        raise MacroError("trim sweep stopped early")
    return trim.parse_points(log)


def sweep_pick(points):
    """trim's pick from the sweep points of a run."""
    sweep = [(code, points[("sweep", code, trim.TRIM_TEMP, trim.TRIM_VDD, 0)][0])
             for code in trim.CODES if ("sweep", code, trim.TRIM_TEMP, trim.TRIM_VDD, 0) in points]
    return trim.pick_code(sweep)


def trim_code(folder, header, netlist, load):
    """Sweep the 8 codes on the generator in retention at 27 C and 1.20 V and keep the nearest to 300 mV."""
    control = []
    for code in trim.CODES:
        control += trim.operating_point("sweep", code, trim.TRIM_TEMP, trim.TRIM_VDD, 0)
    return sweep_pick(sweep_run(folder, header, netlist, load, control))


# lowest bias that trim allows at a corner: the low end of the quantisation (half of an 8.5% step)
# scaled by the sample's own drift from 27 C, less the ripple budget. The ripple budget covers the VBIAS
# dip of a write, when the 8 written columns' VGND lines (90 fF of wiring each) charge from the reservoir:
# 32.2 mV at ss_cold and 37.3 mV at ff_hot in the power run with the extracted wire loads (vbias_dip_mv,
# signoff sim, schematic)
TRIM_LOW_V = 0.28725
RIPPLE_V = 0.040


def bias_low(vbias, trimmed_volts):
    """Lowest column bias around VBIAS at a corner, for a part trimmed to trimmed_volts at 27 C."""
    if not (0 < vbias < 1.5 and 0 < trimmed_volts < 1.5):
        raise MacroError(f"VBIAS {vbias} V or trimmed level {trimmed_volts} V is not a bias")
    drift = vbias / trimmed_volts
    return min(vbias, TRIM_LOW_V * drift) - RIPPLE_V


def pick_lines(code, target=trim.TARGET_V):
    """ngspice control lines after the sweep point of code: keep the code nearest the target, and on a tie
    the lower one, as trim.pick_code does (the codes come in rising order)."""
    return [f"let err = abs(vb - {target})", "if err < $besterr", f"set best = {code}", 'set besterr = "$&err"',
            "end"]


def trim_and_bias(folder, header, netlist, load):
    """The production trim sweep and, in the same ngspice run, VBIAS at this corner's temperature and supply
    with the code that the sweep gives, active mode; then the lowest column bias that trim, supply and ripple
    allow around it. ngspice picks the code for the corner point itself, and the pick must be trim's."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    control = ["set best = -1", "set besterr = 1"]
    for code in trim.CODES:
        control += trim.operating_point("sweep", code, trim.TRIM_TEMP, trim.TRIM_VDD, 0) + pick_lines(code)
    for code in trim.CODES:
        control += [f"if $best eq {code}",
                    *trim.operating_point("corner", code, temp, vdd, 1, trim.periphery_vdd(vdd)), "end"]
    points = sweep_run(folder, header, netlist, load, control)
    trimmed = sweep_pick(points)
    key = ("corner", trimmed.code, temp, vdd, 1)
    taken = [point for point in points if point[0] == "corner"]
    if taken != [key]:
        raise MacroError(f"the corner point was taken at {taken or 'no code'}, where trim picks code {trimmed.code}")
    vbias, tap = points[key]
    if abs(vbias - tap) > trim.ACTIVE_TAP_GUARD_V:
        raise MacroError(f"VBIAS {vbias:.4f} V is far from its tap {tap:.4f} V")
    return trimmed, vbias, bias_low(vbias, trimmed.volts)


def corner_params(header):
    """The .param lines of signoff's header: the corner's supply and parameters."""
    return [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]


def macro_deck(bench, header, netlist, kit_cells, code, params=(), corner=()):
    """The deck behind the header. The corner's .param lines (corner) are stated again before .end, as
    signoff does for a deck bench, so that a corner's parameter wins over the deck's default of it."""
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    levels = " ".join([f"trim_bit{bit}={(code >> bit) & 1}" for bit in range(3)] + list(params))
    end = max((index for index, line in enumerate(body) if line.strip().lower() == ".end"), default=len(body))
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {kit_cells}",
                      f".param {levels}", *body[:end], *corner, *body[end:]]) + "\n"


def required_figures(bench):
    """Every figure that the deck echoes, so that a missing one fails the run."""
    return sorted(set(re.findall(r'^echo "([A-Za-z_]\w*) = ', Path(bench).read_text(), re.M)))


def run(bench, root, minutes, bias_low=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / KIT_CELLS
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(trim.spiceinit(folder))

    load = Path(root) / "benches" / "vbias_load.spice"
    params = []
    if bias_low:
        result, vbias, low = trim_and_bias(folder, header, netlist, load)
    else:
        result = trim_code(folder, header, netlist, load)
    print(f"trim_code = {result.code}")
    print(f"trim_vbias_mv = {result.volts * 1e3:.2f}")
    if bias_low:
        print(f"vbias_mv = {vbias * 1e3:.2f}")
        print(f"vbias_low_mv = {low * 1e3:.2f}")
        params.append(f"vbias_low={low:.6f}")

    deck = macro_deck(bench, header, netlist, kit_cells, result.code, params, corner_params(header))
    log = run_ngspice(folder, "macro.sp", deck, minutes)
    required = required_figures(bench)
    values = check_log(log, required)
    for name in required:
        print(f"{name} = {values[name]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="macro.py", description=__doc__)
    parser.add_argument("bench", help="whole-macro deck, from scripts/make_pattern_benches.py")
    parser.add_argument("--minutes", type=int, default=55)
    parser.add_argument("--bias-low", action="store_true",
                        help="also find the lowest column bias at this corner (in the trim's own ngspice run) "
                             "and pass it as vbias_low")
    args = parser.parse_args(argv)
    try:
        run(args.bench, Path.cwd(), args.minutes, args.bias_low)
        return 0
    except KeyError as name:
        print(f"macro: {name} is not set", file=sys.stderr)
        return 2
    except (MacroError, trim.TrimError, OSError) as problem:
        print(f"macro: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
