#!/bin/sh
# Icarus run of tb/sequencer_tb.sv on the RTL, and on the gate netlist if it is built
set -e
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-/tmp}/sequencer_tb
iverilog -g2012 -o "$out.rtl" rtl/sequencer.sv tb/sequencer_tb.sv
vvp -n "$out.rtl" > "$out.rtl.log"
if [ "$1" = "gates" ]; then
  [ -f build/sequencer/sequencer.v ] || python3 scripts/synth_sequencer.py >&2
  kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  iverilog -g2012 -DFUNCTIONAL -o "$out.gates" -I"$kit" "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v" build/sequencer/sequencer.v tb/sequencer_tb.sv 2> "$out.gates.build.log" || { cat "$out.gates.build.log" >&2; exit 1; }
  vvp -n "$out.gates" > "$out.gates.log"
  grep "^FAIL" "$out.gates.log" | head -5 >&2 || true
  python3 - "$out.rtl.log" "$out.gates.log" <<'PY'
import re, sys
tot = {"failures": 0, "reset_unknowns": 0}
for f in sys.argv[1:]:
    t = open(f).read()
    for k in tot:
        m = re.search(rf"^{k} = (\d+)", t, re.M)
        if not m:
            sys.exit(f"{f}: no {k}")
        tot[k] += int(m.group(1))
for k, v in tot.items():
    print(f"{k} = {v}")
PY
else
  grep "^FAIL" "$out.rtl.log" | head -5 >&2 || true
  grep -E "^(failures|reset_unknowns) = " "$out.rtl.log"
  grep -q "^failures = " "$out.rtl.log"
fi
