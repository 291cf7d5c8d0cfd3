"""Writes build/layout/column.spice: the column and its blocks as drawn, without the estimated wire loads."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/layout/column.spice"
BLOCKS = ["column", "bitcell", "vgnd_switch", "precharge_write", "sense_latch"]


def main():
    parts = ["* BHARM column for LVS and the drawn column's benches: circuit/*.spice with the estimated wire loads left out"]
    for block in BLOCKS:
        text = (ROOT / f"circuit/{block}.spice").read_text()
        text = "\n".join(line for line in text.splitlines()
                         if not re.match(r"(?i)x\S+\s+\S+\s+\S+\s+cparasitic\b", line)
                         and not re.match(r"\* (wire loads|storage-node wiring|inner wiring)", line))
        parts.append(text.strip())
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n\n".join(parts) + "\n")
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
