"""Supply ramps and step caps of the whole-macro decks: where each cap acts, and where it must not."""
import re

from conftest import script

benches = script("make_pattern_benches")

SHORT = ("access", "power", "retention", "ret_write")
PATTERN = ("checkerboard", "address_in_data", "march")


def cap_line(text):
    lines = [line for line in text.splitlines() if line.startswith("Bgrid ")]
    assert len(lines) == 1
    return lines[0]


def ramp_end(text):
    match = re.search(r"^Vddm vddm 0 pwl\(0 0 ([0-9.]+)n \{vdd\}\)$", text, re.M)
    assert match, "no supply ramp"
    return float(match.group(1)) * 1e-9


def test_ramp_lengths():
    for name in SHORT:
        text = getattr(benches, name)()
        assert abs(ramp_end(text) - benches.T_RAMP_SHORT) < 1e-15, name
        assert f"(time < {benches.T_RAMP_SHORT:g})" in cap_line(text), name
    for name in PATTERN:
        text = getattr(benches, name)()
        assert abs(ramp_end(text) - benches.T_RAMP) < 1e-15, name
        assert f"(time < {benches.T_RAMP:g})" in cap_line(text), name


def test_pattern_runs_carry_no_clock_cap():
    for name in PATTERN:
        assert "v(clk)" not in cap_line(getattr(benches, name)()), name


def test_access_clock_cap_ends_after_the_last_read():
    text = benches.access()
    line = cap_line(text)
    match = re.search(r"\(\(time < ([0-9.e+-]+)\) \? v\(clk\)\*sin", line)
    assert match, line
    until = float(match.group(1))
    samples = [float(t) * 1e-9 for t in re.findall(r"find v\(dout\d\) at=([0-9.]+)n", text)]
    assert samples
    last = max(samples)
    # after the last DOUT sample, and no more than half a period later: the 2 us hold runs uncapped
    assert last < until <= last + benches.PERIOD / 2 + benches.T_SAMPLE
    hold = re.search(r"meas tran hold_min min v\(dout0\) from=([0-9.]+)n", text)
    assert hold and until <= float(hold.group(1)) * 1e-9 + 1e-12


def test_other_short_runs_cap_the_clock_to_their_end():
    for name in ("power", "ret_write", "retention"):
        line = cap_line(getattr(benches, name)())
        assert "+ v(clk)*sin(" in line, name
