from pathlib import Path

import numpy as np
import pytest

from bharm import snm

CASES = Path(__file__).parent / "cases"


def curve(name):
    return snm.read_curve(CASES / name)


def test_symmetric_ramps_give_the_lower_knee():
    # Ramps from 1.2 V at 0.4 V to 0 V at 0.8 V: the largest square in each lobe
    # runs from (0, 0.8) to (0.4, 1.2), so both sides are 0.4 V.
    ramp = curve("steep_0p4_0p8.txt")
    low, high = snm.lobes(ramp, ramp)
    assert low == pytest.approx(0.400, abs=2e-3)
    assert high == pytest.approx(0.400, abs=2e-3)
    assert snm.snm(ramp, ramp) == pytest.approx(0.400, abs=2e-3)


def test_unequal_lobes_in_both_orders():
    # Q curve ramps at 0.2 to 0.6 V, QB curve at 0.4 to 0.8 V. Squares of 0.45 V
    # (Q low) and 0.25 V (Q high), found by hand and by a brute-force square search.
    early = curve("steep_0p2_0p6.txt")
    late = curve("steep_0p4_0p8.txt")
    low, high = snm.lobes(early, late)
    assert low == pytest.approx(0.450, abs=2e-3)
    assert high == pytest.approx(0.250, abs=2e-3)

    swapped_low, swapped_high = snm.lobes(late, early)
    assert swapped_low == pytest.approx(0.250, abs=2e-3)
    assert swapped_high == pytest.approx(0.450, abs=2e-3)

    assert snm.snm(early, late) == pytest.approx(0.250, abs=2e-3)
    assert snm.snm(late, early) == pytest.approx(0.250, abs=2e-3)


def test_monostable_pair_is_not_positive():
    # QB never rises above 0.6 V, and Q only falls for QB above 0.8 V: Q low cannot hold
    pull = curve("pull_0p8_1p0.txt")
    floor = curve("floor_0p2_0p4.txt")
    assert snm.snm(pull, floor) <= 0
    assert snm.snm(floor, pull) <= 0
    low, high = snm.lobes(pull, floor)
    assert low < -0.1 and high == 0


def test_command_prints_the_smallest_pair(capsys):
    argv = ["--folder", str(CASES), "--figure", "hs_nm_mv",
            "even=steep_0p4_0p8.txt,steep_0p4_0p8.txt",
            "odd=steep_0p2_0p6.txt,steep_0p4_0p8.txt"]
    assert snm.main(argv) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["even"]) == pytest.approx(400, abs=2)
    assert float(printed["odd"]) == pytest.approx(250, abs=2)
    assert float(printed["hs_nm_mv"]) == pytest.approx(250, abs=2)


def test_garbled_file_raises():
    with pytest.raises(ValueError):
        curve("garbled.txt")


def test_short_file_raises():
    with pytest.raises(ValueError):
        curve("short.txt")


def test_missing_file_raises():
    with pytest.raises(OSError):
        curve("absent.txt")


def test_missing_file_fails_the_command():
    with pytest.raises(OSError):
        snm.main(["--folder", str(CASES), "cell=absent.txt,steep_0p4_0p8.txt"])


def test_curve_that_does_not_move_raises():
    x = np.zeros(20)
    with pytest.raises(ValueError):
        snm.lobes((x, x), (np.linspace(0, 1.2, 20), np.linspace(1.2, 0, 20)))
