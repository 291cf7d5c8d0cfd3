"""VGND trim: pick the code nearest 300 mV from a sweep, and the ngspice bench around it."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

TARGET_V = 0.300
CODES = tuple(range(8))
NOMINAL_CODE = 3
TRIM_TEMP = 27.0
TRIM_VDD = 1.20
DRIFT_TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)

# a regulated VBIAS sits within a few mV of its tap in retention; more means a failed operating point
TAP_GUARD_V = 0.020
# in active mode the regulator's own error (OTA offset and finite gain against the refill current)
# reaches 28 mV in some mismatch samples, so only a point further off is taken as a failed one
ACTIVE_TAP_GUARD_V = 0.060


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    volts: float
    covered: bool

    @property
    def error_v(self):
        return abs(self.volts - TARGET_V)


def check_sweep(sweep):
    """Return {code: volts} for a full sweep of 8 codes, or raise TrimError."""
    try:
        items = list(sweep)
    except TypeError:
        raise TrimError(f"sweep {sweep!r} is not a list of (code, volts) pairs")
    table = {}
    for item in items:
        try:
            code, volts = item
        except (TypeError, ValueError):
            raise TrimError(f"sweep entry {item!r} is not a (code, volts) pair")
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise TrimError(f"code {code!r} is not one of 0..7")
        if code in table:
            raise TrimError(f"code {code} appears twice")
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise TrimError(f"code {code}: {volts!r} is not a voltage")
        if not 0.0 < volts < 1.5:
            raise TrimError(f"code {code}: {volts} V is outside 0 to 1.5 V")
        table[code] = float(volts)
    missing = [code for code in CODES if code not in table]
    if missing:
        raise TrimError(f"sweep lacks codes {missing}")

    # the taps rise with the code; a sweep that does not is garbled
    for code in CODES[1:]:
        if table[code] <= table[code - 1]:
            raise TrimError(f"VBIAS does not rise from code {code - 1} to {code}")
    return table


def pick_code(sweep, target=TARGET_V):
    """Code nearest the target. A tie goes to the lower code (lower VBIAS, more hold margin).

    A target outside the swept range picks the end code and reports covered=False."""
    table = check_sweep(sweep)
    best = min(CODES, key=lambda code: (round(abs(table[code] - target), 9), code))
    covered = table[CODES[0]] <= target <= table[CODES[-1]]
    return TrimResult(best, table[best], covered)


def cover_v(sweep, target=TARGET_V):
    """How far the target lies inside the code range on its nearer side; negative when outside."""
    table = check_sweep(sweep)
    return min(table[CODES[-1]] - target, target - table[CODES[0]])


def read_sweep(path):
    """Read 'code volts' lines; '#' starts a comment."""
    pairs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise TrimError(f"{path}:{number}: expected 'code volts'")
        try:
            pairs.append((int(fields[0]), float(fields[1])))
        except ValueError:
            raise TrimError(f"{path}:{number}: expected 'code volts'")
    return pairs


# ngspice bench

def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def periphery_vdd(vdd):
    """VDDP of the run: the corner's vddp_v parameter where a crossing corner sets it, else VDDM (vdd)."""
    value = os.environ.get("SIGNOFF_VDDP_V", "").strip()
    return float(value) if value else vdd


def operating_point(tag, code, temp, vdd, act, vddp=None):
    """One operating point; act comes from the sequencer, so its high level is VDDP (vddp, default vdd)."""
    vddp = vdd if vddp is None else vddp
    lines = [f"option temp={temp}", f"alter vsupply dc={vdd}"]
    for bit, level in enumerate(bits(code)):
        lines.append(f"alter vtrim{bit} dc={vdd * level}")
    lines.append(f"alter vmode dc={vddp * act}")
    lines.append("op")
    lines.append("let vb = v(vbias)")
    lines.append("let vt = v(xdut.xcore.tap)")
    lines.append(f'echo "point {tag} {code} {temp} {vdd} {act} $&vb $&vt"')
    return lines


def deck(header, netlist, load, vdd, vddp=None):
    control = []
    for code in CODES:
        control += operating_point("sweep", code, TRIM_TEMP, TRIM_VDD, 0)
    for code in CODES:
        control += operating_point("retention", code, TRIM_TEMP, vdd, 0)
        control += operating_point("active", code, TRIM_TEMP, vdd, 1, vddp)
        for temp in DRIFT_TEMPS:
            control += operating_point("drift", code, temp, vdd, 0)
    text = f"""VGND trim sweep
.include {header}
.include {netlist}
.include {load}
vsupply vddm 0 {{vdd}}
iref vddm iref 200n
vtrim0 trim0h 0 0
rtrim0 trim0h trim0 1k
vtrim1 trim1h 0 0
rtrim1 trim1h trim1 1k
vtrim2 trim2h 0 0
rtrim2 trim2h trim2 1k
vmode acth 0 0
rmode acth act 1k
xdut iref trim0 trim1 trim2 act vbias vddm 0 vgnd_bias
xload vbias vddm 0 vbias_load
.control
{chr(10).join(control)}
echo "sweep done"
.endc
.end
"""
    return text


POINT = re.compile(r"^point (\w+) (\d) (\S+) (\S+) ([01]) (\S+) (\S+)\s*$")


def parse_points(log):
    points = {}
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        tag, code, temp, vdd, act, vbias, tap = match.groups()
        try:
            key = (tag, int(code), float(temp), float(vdd), int(act))
            points[key] = (float(vbias), float(tap))
        except ValueError:
            raise TrimError(f"garbled line: {line!r}")
    return points


def check_points(points):
    """Fail on a point whose VBIAS is further from its tap than the regulator can be: a failed operating point."""
    for key, (vbias, tap) in points.items():
        active = key[4]
        guard = ACTIVE_TAP_GUARD_V if active else TAP_GUARD_V
        if abs(vbias - tap) > guard:
            raise TrimError(f"VBIAS {vbias:.4f} V is far from its tap {tap:.4f} V at {key}")


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    here = Path(folder).resolve()
    for parent in [here, *here.parents]:
        found = parent / "spice" / ".spiceinit"
        if found.is_file():
            return found.read_text()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def bench(root):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    load = Path(root) / "benches" / "vbias_load.spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(folder))
    path = folder / "trim.sp"
    path.write_text(deck(header, netlist, load, vdd, periphery_vdd(vdd)))

    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1500)
    log = run.stdout + run.stderr
    (folder / "trim.log").write_text(log)
    if run.returncode != 0:
        raise TrimError(f"ngspice exited with {run.returncode}")
    for bad in ("Error", "error:", "Timestep too small", "singular matrix", "gmin stepping failed"):
        if bad in log:
            raise TrimError(f"ngspice log has '{bad}'")
    if "sweep done" not in log:
        raise TrimError("ngspice stopped before the end of the sweep")

    points = parse_points(log)
    check_points(points)

    def value(tag, code, temp, act):
        key = (tag, code, temp, TRIM_VDD if tag == "sweep" else vdd, act)
        if key not in points:
            raise TrimError(f"no result for {key}")
        return points[key][0]

    sweep = [(code, value("sweep", code, TRIM_TEMP, 0)) for code in CODES]
    result = pick_code(sweep)
    error_retention = abs(value("retention", result.code, TRIM_TEMP, 0) - TARGET_V)
    error_active = abs(value("active", result.code, TRIM_TEMP, 1) - TARGET_V)
    drift = [value("drift", result.code, temp, 0) for temp in DRIFT_TEMPS]

    for code, volts in sweep:
        print(f"code {code}: {volts * 1e3:.2f} mV")
    print(f"trim_code = {result.code}")
    print(f"covered = {int(result.covered)}")
    print(f"error_mv = {max(error_retention, error_active) * 1e3:.3f}")
    print(f"error_retention_mv = {error_retention * 1e3:.3f}")
    print(f"error_active_mv = {error_active * 1e3:.3f}")
    print(f"cover_mv = {cover_v(sweep) * 1e3:.3f}")
    print(f"spread_mv = {(dict(sweep)[NOMINAL_CODE] - TARGET_V) * 1e3:.3f}")
    print(f"drift_mv = {(max(drift) - min(drift)) * 1e3:.3f}")
    print(f"vbias_cold_mv = {drift[0] * 1e3:.2f}")
    print(f"vbias_hot_mv = {drift[-1] * 1e3:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim.py")
    commands = parser.add_subparsers(dest="command", required=True)
    pick = commands.add_parser("pick", help="pick the code from a file of 'code volts' lines")
    pick.add_argument("sweep")
    commands.add_parser("bench", help="signoff command bench: sweep, pick, error, cover, spread, drift")
    args = parser.parse_args(argv)
    try:
        if args.command == "pick":
            sweep = read_sweep(args.sweep)
            result = pick_code(sweep)
            print(f"trim_code = {result.code}")
            print(f"covered = {int(result.covered)}")
            print(f"cover_mv = {cover_v(sweep) * 1e3:.3f}")
            return 0 if result.covered else 3
        bench(Path.cwd())
        return 0
    except KeyError as name:
        print(f"trim: {name} is not set", file=sys.stderr)
        return 2
    except (TrimError, OSError, subprocess.SubprocessError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
