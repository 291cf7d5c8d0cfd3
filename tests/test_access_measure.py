"""The access and single-change measures of the whole-macro decks, on DOUT waveforms with known answers."""
import shutil
import subprocess

import pytest
from conftest import script

from bharm import macro

benches = script("make_pattern_benches")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

RISE = 10e-9          # CLK rise of the read
VDD = 1.2


def edge(start_ns, rising):
    low, high = (0, VDD) if rising else (VDD, 0)
    return f"0 {low} {start_ns}n {low} {start_ns + 0.1}n {high}"


def run(tmp_path, douts, edge_kind, glitch_free=True):
    """douts maps bit to a PWL point list; a missing bit has no source at all."""
    lines = ["access measure test", f"vclk clk 0 pwl(0 0 {RISE * 1e9}n 0 {RISE * 1e9 + 0.15}n {VDD})"]
    for bit, points in douts.items():
        lines.append(f"vdout{bit} dout{bit} 0 pwl({points})")
    lines += [".control", "tran 10p 55n", f"set half = {VDD / 2}", f"let vmid = {VDD / 2}"]
    lines += benches.crossing_times("t_read", RISE, edge_kind)
    lines += ['let read_ns = t_read * 1e9', 'echo "read_ns = $&read_ns"', "let dout_glitches = 0"]
    lines += benches.single_change("t_read", RISE, edge_kind)
    lines += ['echo "dout_glitches = $&dout_glitches"', ".endc", ".end"]
    deck = tmp_path / "measure.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return macro.check_log(result.stdout + result.stderr, ["read_ns", "dout_glitches"])


def staggered(latest_bit, rising=True):
    """Bits cross 0.1 ns apart, latest_bit last, 2.0 to 2.7 ns after CLK."""
    order = [bit for bit in range(8) if bit != latest_bit] + [latest_bit]
    return {bit: edge(12 + 0.1 * order.index(bit), rising) for bit in range(8)}


def test_last_bit_is_timed(tmp_path):
    values = run(tmp_path, staggered(7), "rise")
    # last crossing at 12.75 ns, CLK 50% at 10.075 ns
    assert values["read_ns"] == pytest.approx(2.675, abs=0.002)
    assert values["dout_glitches"] == 0


def test_latest_bit_in_either_order(tmp_path):
    assert run(tmp_path, staggered(0), "rise")["read_ns"] == pytest.approx(2.675, abs=0.002)
    assert run(tmp_path, staggered(7), "rise")["read_ns"] == pytest.approx(2.675, abs=0.002)


def test_falling_read(tmp_path):
    values = run(tmp_path, staggered(3, rising=False), "fall")
    assert values["read_ns"] == pytest.approx(2.675, abs=0.002)
    assert values["dout_glitches"] == 0


def test_swapped_edge_fails(tmp_path):
    with pytest.raises(macro.MacroError):
        run(tmp_path, staggered(7, rising=False), "rise")


def test_bit_that_never_moves_fails(tmp_path):
    douts = staggered(7)
    douts[5] = f"0 0 50n 0"
    with pytest.raises(macro.MacroError):
        run(tmp_path, douts, "rise")


def test_missing_bit_fails(tmp_path):
    douts = staggered(7)
    del douts[2]
    with pytest.raises(macro.MacroError):
        run(tmp_path, douts, "rise")


def test_second_move_is_a_glitch(tmp_path):
    douts = staggered(7)
    douts[3] = f"0 0 12n 0 12.1n {VDD} 20n {VDD} 20.1n 0 25n 0 25.1n {VDD}"
    values = run(tmp_path, douts, "rise")
    assert values["dout_glitches"] == 1
