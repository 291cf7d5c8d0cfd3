#!/usr/bin/env python3
"""Synthesise rtl/sequencer.sv onto sg13g2_stdcell and write build/sequencer/sequencer.spice."""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIB = PDK / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = PDK / "spice/sg13g2_stdcell.spice"
OUT = ROOT / "build/sequencer"  # default; --out moves it
TOP = "sequencer"
# subckt port order (bus bits flattened)
PORTS = (["clk", "ret"] + [f"addr{i}" for i in range(5)] + [f"din{i}" for i in range(8)]
         + ["we", "retd"] + [f"a{i}" for i in range(1, 5)] + ["asel", "rd", "wr"]
         + [f"d{i}" for i in range(8)] + ["wsel0", "wsel1", "bsel0", "bsel1", "act"])
SUPPLY = {"VDD": "vddp", "VSS": "vss"}
# cells kept out of mapping: no logic, delay cells, scan flops
DONT_USE = ["sg13g2_antennanp", "sg13g2_sighold", "sg13g2_dlygate*", "sg13g2_sdf*", "sg13g2_slgcp*",
            "sg13g2_lgcp*", "sg13g2_decap*", "sg13g2_fill*", "sg13g2_ebufn*", "sg13g2_einvn*",
            "sg13g2_*_16", "sg13g2_*_8", "sg13g2_*_4"]


def run_yosys():
    OUT.mkdir(parents=True, exist_ok=True)
    dont = " ".join(f"-dont_use {c}" for c in DONT_USE)
    script = f"""
read_liberty -lib {LIB}
read_slang {ROOT}/rtl/sequencer.sv --top {TOP}
hierarchy -check -top {TOP}
synth -top {TOP} -flatten
dfflegalize -cell $_DFF_PN0_ 01 -cell $_DLATCH_NN0_ 01
opt_clean
dfflibmap -liberty {LIB} {dont}
opt_merge
opt_clean
abc -liberty {LIB} {dont}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty {LIB}
write_json {OUT}/{TOP}.json
write_verilog -noattr {OUT}/{TOP}.v
"""
    env = dict(os.environ, TMPDIR="/tmp")
    res = subprocess.run(["yosys", "-q", "-l", str(OUT / "yosys.log"), "-p", script],
                         env=env, capture_output=True, text=True)
    if res.returncode != 0:
        sys.stderr.write(res.stdout + res.stderr)
        sys.exit("yosys failed")


def kit_ports():
    ports = {}
    for line in KIT_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            f = line.split()
            ports[f[1]] = f[2:]
    return ports


def flat(name, index, width, offset):
    return f"{name}{index + offset}" if width > 1 or offset else name


def convert():
    data = json.loads((OUT / f"{TOP}.json").read_text())
    mod = data["modules"][TOP]
    kit = kit_ports()
    names = {}      # bit -> net name
    port_bits = {}  # flat port name -> bit
    for pname, p in mod["ports"].items():
        off = p.get("offset", 0)
        for i, b in enumerate(p["bits"]):
            port_bits[flat(pname, i, len(p["bits"]), off)] = (b, p["direction"])
    missing = set(PORTS) ^ set(port_bits)
    if missing:
        sys.exit(f"port list mismatch: {sorted(missing)}")
    extra = []      # outputs sharing a net with an earlier port: buffered
    for pname in PORTS:
        b, direction = port_bits[pname]
        if isinstance(b, str):
            sys.exit(f"port {pname} is the constant {b}; map it to a tie cell")
        if b in names:
            extra.append((pname, names[b]))
        else:
            names[b] = pname
    for nname, n in sorted(mod["netnames"].items(), key=lambda kv: kv[1].get("hide_name", 0)):
        for i, b in enumerate(n["bits"]):
            if isinstance(b, int) and b not in names:
                base = re.sub(r"[^A-Za-z0-9_]", "_", nname).strip("_").lower()
                names[b] = f"n{b}" if n.get("hide_name") else (base if len(n["bits"]) == 1 else f"{base}{i}")

    def net(b):
        if isinstance(b, str):
            sys.exit(f"constant {b} on a cell pin; map it to a tie cell")
        return names.setdefault(b, f"n{b}")

    lines = [f"* sequencer, sg13g2_stdcell gate netlist from rtl/sequencer.sv",
             f".subckt {TOP} " + " ".join(PORTS) + " vddp vss"]
    count = {}
    for cname, c in sorted(mod["cells"].items(), key=lambda kv: kv[0]):
        ctype = c["type"]
        if ctype not in kit:
            sys.exit(f"cell {ctype} is not in the kit spice")
        pins = []
        for p in kit[ctype]:
            if p in SUPPLY:
                pins.append(SUPPLY[p])
            elif p in c["connections"]:
                bits = c["connections"][p]
                pins.append(net(bits[0]))
            else:
                # unused output (e.g. Q_N)
                pins.append(f"nc_{len(lines)}_{p.lower()}")
        count[ctype] = count.get(ctype, 0) + 1
        lines.append(f"X{len(lines) - 1} " + " ".join(pins) + f" {ctype}")
    for pname, src in extra:
        lines.append(f"X{len(lines) - 1} {pname} {src} vddp vss sg13g2_buf_1")
        count["sg13g2_buf_1"] = count.get("sg13g2_buf_1", 0) + 1
    lines.append(f".ends {TOP}")
    (OUT / f"{TOP}.spice").write_text("\n".join(lines) + "\n")
    total = sum(count.values())
    print(f"cells = {total}")
    for k in sorted(count):
        print(f"  {k} {count[k]}")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(OUT / f"{TOP}.spice"),
                    help="spice netlist to write; the Yosys log, JSON and Verilog go beside it")
    args = ap.parse_args()
    target = Path(args.out)
    if not target.is_absolute():
        target = Path.cwd() / target
    OUT = target.parent
    run_yosys()
    convert()
    if target.name != f"{TOP}.spice":
        (OUT / f"{TOP}.spice").replace(target)
