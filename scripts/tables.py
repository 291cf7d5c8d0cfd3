#!/usr/bin/env python3
"""Build the gm/ID, ID/W, fT and inverter delay tables used to size BHARM's devices."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "ss_cold": ("mos_ss", 1.08, -40),
    "ff_hot": ("mos_ff", 1.32, 85),
}
LENGTHS = [0.13, 0.26, 0.5, 1.0, 2.0]
FANOUTS = [1, 2, 4, 8, 16]


def header(corner):
    lib, vdd, temp = CORNERS[corner]
    return (f".lib {MODELS}/cornerMOSlv.lib {lib}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower():
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def gmid_deck(corner, kind, length):
    # device at 1 um width, drain at half supply, gate swept over the supply
    vdd = CORNERS[corner][1]
    device = f"sg13_lv_{kind}"
    inst = f"n.xm1.n{device}"
    sign = "" if kind == "nmos" else "-"
    return f"""gm/ID sweep {kind} L={length}u {corner}
{header(corner)}
XM1 d g 0 b {device} w=1u l={length}u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vd d 0 {sign}{vdd / 2}
Vg g 0 0
Vb b 0 0
.control
save g @{inst}[gm] @{inst}[ids] @{inst}[cgg]
dc Vg 0 {sign}{vdd} {sign}0.02
let id = abs(@{inst}[ids])
let gm = abs(@{inst}[gm])
let cgg = abs(@{inst}[cgg])
let vgs = abs(v(g))
let gmid = gm / (id + 1e-15)
let idw = id / 1e-6
let ft = gm / (6.2832 * cgg)
wrdata gmid_{kind}_{length}.dat vgs gmid idw ft
.endc
.end
"""


def inverter_deck(corner, fanout):
    # unit inverter: Wn 0.5 um, Wp 1.0 um, L 0.13 um, driving `fanout` copies of itself
    load_lines = []
    for i in range(fanout):
        load_lines.append(f"XLN{i} y{i} out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u")
        load_lines.append(f"XLP{i} y{i} out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u")
    vdd = CORNERS[corner][1]
    return f"""inverter delay FO{fanout} {corner}
{header(corner)}
Vdd vdd 0 {{vdd}}
Vin in 0 pulse(0 {{vdd}} 0.2n 50p 50p 2n 4n)
XDN mid in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDP mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN out mid 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP out mid vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
{chr(10).join(load_lines)}
.control
tran 2p 4.5n
meas tran tphl trig v(mid) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1
meas tran tplh trig v(mid) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1
echo "fo{fanout} $&tphl $&tplh"
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    osdi = "".join(f"osdi {OSDI}/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))

    for corner in CORNERS:
        folder = out / corner
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi)

        summary = [f"# {corner}: gm/ID, ID/W (uA/um) and fT (GHz) at Vds = vdd/2", "kind L_um gmid vgs idw_uA ft_GHz"]
        for kind in ("nmos", "pmos"):
            for length in LENGTHS:
                run(gmid_deck(corner, kind, length), folder, f"gmid_{kind}_{length}")
                rows = [list(map(float, line.split())) for line in (folder / f"gmid_{kind}_{length}.dat").read_text().split("\n")[1:] if line.strip()]
                for target in (5, 10, 15, 20):
                    # the strongest inversion point that still reaches the target gm/ID
                    best = [r for r in rows if r[3] >= target and r[1] > 0]
                    if best:
                        row = best[-1]
                        summary.append(f"{kind} {length} {target} {row[0]:.3f} {row[5]:.3g} {row[7] / 1e9:.3g}")

        delays = ["fanout tphl_ps tplh_ps"]
        for fanout in FANOUTS:
            text = run(inverter_deck(corner, fanout), folder, f"inv_fo{fanout}")
            match = re.search(rf"fo{fanout} (\S+) (\S+)", text)
            if not match:
                sys.exit(f"no delay printed for FO{fanout} at {corner}")
            delays.append(f"{fanout} {float(match.group(1)) * 1e12:.1f} {float(match.group(2)) * 1e12:.1f}")

        (out / f"gmid_{corner}.txt").write_text("\n".join(summary) + "\n")
        (out / f"inverter_{corner}.txt").write_text("\n".join(delays) + "\n")
        print((out / f"gmid_{corner}.txt").read_text())
        print((out / f"inverter_{corner}.txt").read_text())


if __name__ == "__main__":
    main()
