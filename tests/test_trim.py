from pathlib import Path

import pytest

from bharm import trim

CASES = Path(__file__).parent / "cases"


def sweep(name):
    return trim.read_sweep(CASES / name)


def test_typical_picks_code_3():
    result = trim.pick_code(sweep("trim_typical.txt"))
    assert result.code == 3
    assert result.volts == pytest.approx(0.2994)
    assert result.error_v == pytest.approx(0.0006)
    assert result.covered


def test_cover_known_answer():
    # nearer side is the bottom: 300 - 234.4 mV
    assert trim.cover_v(sweep("trim_typical.txt")) == pytest.approx(0.0656)


def test_order_of_codes_does_not_matter():
    forward = sweep("trim_typical.txt")
    backward = sweep("trim_typical_reversed.txt")
    assert backward[0][0] == 7
    assert trim.pick_code(forward) == trim.pick_code(backward)
    assert trim.cover_v(forward) == pytest.approx(trim.cover_v(backward))


def test_nearest_not_first_below():
    # 300 mV lies between 0.2994 (code 3) and 0.3248 (code 4); moving code 3 away flips the pick
    pairs = dict(sweep("trim_typical.txt"))
    pairs[3] = 0.2700
    pairs[2] = 0.2600
    result = trim.pick_code(sorted(pairs.items()))
    assert result.code == 4


def test_tie_goes_to_lower_code():
    result = trim.pick_code(sweep("trim_tie.txt"))
    assert result.code == 2
    reversed_pairs = list(reversed(sweep("trim_tie.txt")))
    assert trim.pick_code(reversed_pairs).code == 2


def test_all_codes_above_target_picks_code_0_and_flags():
    pairs = sweep("trim_above.txt")
    result = trim.pick_code(pairs)
    assert result.code == 0
    assert not result.covered
    assert trim.cover_v(pairs) == pytest.approx(-0.010)


def test_all_codes_below_target_picks_code_7_and_flags():
    pairs = sweep("trim_below.txt")
    result = trim.pick_code(pairs)
    assert result.code == 7
    assert not result.covered
    assert trim.cover_v(pairs) == pytest.approx(-0.0345)


@pytest.mark.parametrize("name", ["trim_short.txt", "trim_garbled.txt", "trim_duplicate.txt", "trim_unsorted_taps.txt"])
def test_bad_sweep_raises(name):
    with pytest.raises(trim.TrimError):
        trim.pick_code(sweep(name))


def test_unreadable_line_raises():
    with pytest.raises(trim.TrimError):
        sweep("trim_text.txt")


def test_missing_file_fails_on_command_line(tmp_path):
    assert trim.main(["pick", str(tmp_path / "absent.txt")]) == 2


@pytest.mark.parametrize("pairs", [[], None, [(0, 0.3)] * 8, [(code, "0.3") for code in range(8)], [(8, 0.3)]])
def test_malformed_pairs_raise(pairs):
    with pytest.raises(trim.TrimError):
        trim.pick_code(pairs)


def test_command_line_exit_codes(capsys):
    assert trim.main(["pick", str(CASES / "trim_typical.txt")]) == 0
    assert "trim_code = 3" in capsys.readouterr().out
    assert trim.main(["pick", str(CASES / "trim_above.txt")]) == 3
    assert "covered = 0" in capsys.readouterr().out
    assert trim.main(["pick", str(CASES / "trim_garbled.txt")]) == 2


def test_points_from_ngspice_log():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000",
        "point sweep 3 27.0 1.2 0 2.994000e-01 3.001000e-01",
        "point active 3 27.0 1.08 1 3.020000e-01 3.003000e-01",
    ])
    points = trim.parse_points(log)
    assert points[("sweep", 3, 27.0, 1.2, 0)] == (pytest.approx(0.2994), pytest.approx(0.3001))
    assert points[("active", 3, 27.0, 1.08, 1)][0] == pytest.approx(0.302)


def test_deck_sets_each_code():
    text = trim.deck("header.spice", "cells.spice", "load.spice", 1.08)
    for code in trim.CODES:
        assert f'echo "point sweep {code} 27.0 1.2 0' in text
    # code 5 = trim2 and trim0 high
    block = text.split('echo "point sweep 4')[1].split('echo "point sweep 5')[0]
    assert "alter vtrim0 dc=1.2" in block and "alter vtrim1 dc=0.0" in block and "alter vtrim2 dc=1.2" in block


def test_tap_guard_allows_active_offset_only():
    # 28 mV off in active mode is a regulator offset; the same in retention is a failed point
    trim.check_points({("active", 0, 27.0, 1.2, 1): (0.2311, 0.2027)})
    with pytest.raises(trim.TrimError):
        trim.check_points({("retention", 0, 27.0, 1.2, 0): (0.2311, 0.2027)})


def test_tap_guard_fails_far_active_point_either_sign():
    for vbias, tap in ((0.300, 0.230), (0.230, 0.300)):
        with pytest.raises(trim.TrimError):
            trim.check_points({("active", 3, 27.0, 1.2, 1): (vbias, tap)})


# VDDP against VDDM: the mode input act comes from the sequencer, on VDDP

def test_act_level_is_vddp_and_defaults_to_vdd():
    assert "alter vmode dc=1.32" in trim.operating_point("active", 3, 27.0, 1.32, 1)
    split = trim.operating_point("active", 3, 27.0, 1.32, 1, 1.08)
    assert "alter vsupply dc=1.32" in split and "alter vmode dc=1.08" in split
    assert "alter vmode dc=0.0" in trim.operating_point("retention", 3, 27.0, 1.32, 0, 1.08)


def test_deck_puts_vddp_on_the_active_points_only():
    text = trim.deck("header.spice", "cells.spice", "load.spice", 1.08, 1.32)
    active = text.split('echo "point retention 3')[1].split('echo "point active 3')[0]
    assert "alter vsupply dc=1.08" in active and "alter vmode dc=1.32" in active
    assert trim.deck("h", "c", "l", 1.2) == trim.deck("h", "c", "l", 1.2, 1.2)


def test_periphery_vdd_from_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDP_V", raising=False)
    assert trim.periphery_vdd(1.2) == 1.2
    monkeypatch.setenv("SIGNOFF_VDDP_V", "")
    assert trim.periphery_vdd(1.08) == 1.08
    monkeypatch.setenv("SIGNOFF_VDDP_V", "1.32")
    assert trim.periphery_vdd(1.08) == pytest.approx(1.32)
