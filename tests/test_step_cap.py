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
    for name in SHORT + PATTERN:
        text = getattr(benches, name)()
        assert abs(ramp_end(text) - benches.T_RAMP_SHORT) < 1e-15, name
        assert f"(time < {benches.T_RAMP_SHORT:g})" in cap_line(text), name


def test_pattern_runs_carry_no_clock_cap():
    for name in PATTERN:
        assert "v(clk)" not in cap_line(getattr(benches, name)()), name


def pwl_points(text, source):
    match = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M)
    assert match, f"no {source}"
    words = match.group(1).split()
    points = []
    for time, level in zip(words[0::2], words[1::2]):
        assert time == "0" or time.endswith("n"), time
        value = {"{vdd}": 1.0}.get(level)
        seconds = 0.0 if time == "0" else float(time[:-1]) * 1e-9
        points.append((seconds, float(level) if value is None else value))
    return points


def level_at(points, time):
    """The PWL value at time, by linear interpolation."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1] if time > points[-1][0] else points[0][1]


def rising_edges(points):
    """Times at which a 0-to-vdd PWL starts to rise."""
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 > v0]


def edges(points):
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def test_pattern_windows_cover_every_access_cycle_and_ret_edge():
    for name in PATTERN:
        text = getattr(benches, name)()
        assert "v(capwin)*sin(" in cap_line(text), name
        window = pwl_points(text, "Vcapwin")
        times = [time for time, _ in window]
        assert times == sorted(times) and len(set(times)) == len(times), name
        assert {level for _, level in window} == {0.0, 1.0}, name
        # every ramp of the window takes CAP_EDGE, so the sine never starts or stops as a step
        for (t0, v0), (t1, v1) in zip(window, window[1:]):
            if v0 != v1:
                assert abs((t1 - t0) - benches.CAP_EDGE) < 1e-15, (name, t0)
        ret = pwl_points(text, "Vret")
        clock = pwl_points(text, "Vclk")
        for edge in edges(ret)[1:]:          # the first point is the supply ramp
            for offset in (-2e-9, 0, 30e-9):
                assert level_at(window, edge + offset) > 0.999, (name, edge, offset)
        accesses = [rise for rise in rising_edges(clock) if level_at(ret, rise) == 0.0]
        assert accesses, name
        reads = read_rises(text)
        assert reads and all(any(abs(rise - read) < 1e-12 for rise in accesses) for read in reads), name
        # a read's window is shorter in the checkerboard and address runs only
        read_on = benches.T_CAP_READ if name != "march" else benches.T_CAP_ON
        for rise in accesses:
            full = read_on if any(abs(rise - read) < 1e-12 for read in reads) else benches.T_CAP_ON
            # full from 1 ns before CLK rise: in a write and an idle cycle past the write pulse's end and
            # its bit-line dip (14.5 ns and 0.35 ns after it at ss_cold), in a read past the read
            # window's end (6.4 ns at fs_hot) and RBL's restore
            for offset in (-1e-9, 0, 6e-9, full - 0.1e-9):
                assert level_at(window, rise + offset) > 0.999, (name, rise, offset)
            # closed in the quiet rest of the high phase, and at CLK fall
            assert level_at(window, rise + full + 1.5e-9) == 0.0, (name, rise)
            assert level_at(window, rise + benches.PERIOD / 2) == 0.0, (name, rise)


def read_rises(text):
    """CLK rises of the reads that the deck checks: each read's DOUT is sampled T_SAMPLE before the next rise."""
    samples = {float(t) * 1e-9 for t in re.findall(r"^meas tran r\d+b0 find v\(dout0\) at=([0-9.]+)n$", text, re.M)}
    return [t + benches.T_SAMPLE - benches.PERIOD for t in sorted(samples)]


def test_read_windows():
    """The checkerboard and address runs cap a read for T_CAP_READ and a write for T_CAP_ON; the value
    of T_CAP_READ covers the read window's end at every corner (rowdec: 6.44 ns at fs_hot)."""
    assert 6.5e-9 < benches.T_CAP_READ < benches.T_CAP_ON
    for name in ("checkerboard", "address_in_data"):
        text = getattr(benches, name)()
        window = pwl_points(text, "Vcapwin")
        we = pwl_points(text, "Vwe")
        ret = pwl_points(text, "Vret")
        reads = read_rises(text)
        writes = [rise for rise in rising_edges(pwl_points(text, "Vclk"))
                  if level_at(we, rise) == 1.0 and level_at(ret, rise) == 0.0]
        assert len(reads) == 32 and len(writes) == 32, name
        assert all(level_at(window, rise + 12e-9) == 0.0 for rise in reads), name
        assert all(level_at(window, rise + 12e-9) > 0.999 for rise in writes), name


def test_address_retention_clock_runs_uncapped():
    text = benches.address_in_data()
    window = pwl_points(text, "Vcapwin")
    ret = pwl_points(text, "Vret")
    clock = pwl_points(text, "Vclk")
    near_ret = [(edge - 3e-9, edge + 31e-9) for edge in edges(ret)[1:]]
    held = [rise for rise in rising_edges(clock) if level_at(ret, rise) == 1.0
            and not any(start <= rise <= stop for start, stop in near_ret)]
    # the retention with the clock running: 4 rises, none of them capped (the first, 10 ns after RET rises,
    # lies in the RET edge's window)
    assert len([rise for rise in rising_edges(clock) if level_at(ret, rise) == 1.0]) == 4
    assert len(held) == 3
    assert all(level_at(window, rise + 5e-9) == 0.0 for rise in held)
    # the checkerboard stops the clock in its retention
    text = benches.checkerboard()
    ret = pwl_points(text, "Vret")
    assert not [rise for rise in rising_edges(pwl_points(text, "Vclk")) if level_at(ret, rise) == 1.0]


def test_window_merging():
    seq = benches.Sequence()
    seq.cycle(1, 0x5A)
    windows = seq.cap_windows()
    # the RET fall after the power-up (window to 30 ns after it) and the idle cycle 40 ns later stay apart
    assert windows[0] == (benches.T_POWERUP - 2e-9, benches.T_POWERUP + 30e-9)
    assert len(windows) == 3
    # RET rising 4 ns into a write: the RET window overlaps the access window and the two merge
    seq = benches.Sequence()
    rise = seq.write_with_ret(2, 0x3C, 4e-9, 300e-9)
    windows = seq.cap_windows()
    assert (rise - 1e-9, rise + 4e-9 + 30e-9) in windows
    assert all(b[0] - a[1] > 2 * benches.CAP_EDGE for a, b in zip(windows, windows[1:]))


def test_pattern_tolerances(tmp_path):
    """Every whole-macro deck keeps ngspice's tolerances; --tolerances reaches the pattern decks only."""
    import subprocess
    import sys
    options = lambda text: re.findall(r"^option (?!method).*$", text, re.M)
    for deck in (benches.checkerboard(), benches.march(), benches.access(), benches.power(),
                 benches.retention(), benches.ret_write()):
        assert options(deck) == []
    run = subprocess.run([sys.executable, benches.__file__, "--out", str(tmp_path), "--tolerances", "trtol=14"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert options((tmp_path / "address.sp").read_text()) == ["option trtol=14"]
    assert options((tmp_path / "access.sp").read_text()) == []


def test_other_step_control_for_runs_outside_ci(tmp_path):
    """make standin's flags: the window's frequency, length and step limit reach the pattern decks only."""
    import subprocess
    import sys
    script_path = benches.__file__
    run = subprocess.run([sys.executable, script_path, "--out", str(tmp_path), "--window-hz", "800e6",
                          "--cap-on", "19e-9", "--cap-read", "12e-9", "--pattern-step", "10n"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "checkerboard.sp").read_text()
    assert "v(capwin)*sin(5.0265e+09*time)" in cap_line(text)
    assert re.search(r"^tran 1n \S+ 0 10n uic$", text, re.M)
    window = pwl_points(text, "Vcapwin")
    we = pwl_points(text, "Vwe")
    rises = rising_edges(pwl_points(text, "Vclk"))
    write = [rise for rise in rises if level_at(we, rise) == 1.0][-1]
    assert level_at(window, write + 18.9e-9) > 0.999 and level_at(window, write + 20.5e-9) == 0.0
    read = rises[-1]
    assert level_at(window, read + 11.9e-9) > 0.999 and level_at(window, read + 13.5e-9) == 0.0
    # the step limit is every whole-macro run's but the access run's, which keeps 10 ns; the window's
    # frequency and length are the pattern runs' only
    assert re.search(r"^tran 1n \S+ 0 10n uic$", (tmp_path / "retention.sp").read_text(), re.M)
    assert re.search(r"^tran 1n \S+ 0 10n uic$", benches.access(), re.M)
    assert re.search(r"^tran 1n \S+ 0 50n uic$", benches.retention(), re.M)
    run = subprocess.run([sys.executable, script_path, "--out", str(tmp_path), "--window-hz", "800e6",
                          "--cap-on", "19e-9"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "access.sp").read_text() == benches.access()
    # a window past the high phase is refused, for a write and for a read
    for flag in ("--cap-on", "--cap-read"):
        run = subprocess.run([sys.executable, script_path, "--out", str(tmp_path), flag, "25e-9"],
                             capture_output=True, text=True)
        assert run.returncode != 0, flag


def test_integration_method(tmp_path):
    """--integration reaches the pattern decks only (every deck's default line is test_solver's), and a
    setting that does not name the method is refused."""
    import subprocess
    import sys
    method = lambda text: re.findall(r"^option (method=.*)$", text, re.M)
    run = subprocess.run([sys.executable, benches.__file__, "--out", str(tmp_path), "--integration",
                          "method=trap xmu=0.4"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert method((tmp_path / "march.sp").read_text()) == ["method=trap xmu=0.4 klu"]
    assert method((tmp_path / "checkerboard.sp").read_text()) == ["method=trap xmu=0.4 klu"]
    assert (tmp_path / "power.sp").read_text() == benches.power()
    assert (tmp_path / "access.sp").read_text() == benches.access()
    run = subprocess.run([sys.executable, benches.__file__, "--out", str(tmp_path), "--integration", "xmu=0.4"],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_solver():
    """Every whole-macro deck factors with KLU, on its integration line ahead of the transient, and none
    has an operating point of its own (the trim runs before it, on Sparse)."""
    for name in PATTERN + SHORT:
        lines = getattr(benches, name)().splitlines()
        solver = [line for line in lines if re.search(r"\bklu\b", line) and line.startswith("option")]
        assert solver == ["option method=gear klu"], name
        assert lines.index(solver[0]) < next(i for i, line in enumerate(lines) if line.startswith("tran ")), name
        assert "op" not in lines, name
