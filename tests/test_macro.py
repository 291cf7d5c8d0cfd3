import pytest

from bharm import macro


LOG = """trim code 3 vbias 0.301
r0b0                =  1.199e+00
errors = 0
init_wrong = 2
access_ns = 3.25e+00
"""


def test_figures_known_values():
    values = macro.figures(LOG)
    assert values["errors"] == 0
    assert values["init_wrong"] == 2
    assert values["access_ns"] == pytest.approx(3.25)


def test_figures_last_value_wins():
    values = macro.figures("errors = 4\nerrors = 1\n")
    assert values["errors"] == 1


def test_check_log_missing_figure_fails():
    with pytest.raises(macro.MacroError, match="access_ns"):
        macro.check_log("errors = 0\n", ["errors", "access_ns"])


def test_check_log_garbled_value_is_not_a_figure():
    with pytest.raises(macro.MacroError, match="errors"):
        macro.check_log("errors = 0x12\n", ["errors"])


@pytest.mark.parametrize("fault", ["Error: no such vector", "doAnalyses: Timestep too small"])
def test_check_log_simulation_fault_fails(fault):
    with pytest.raises(macro.MacroError):
        macro.check_log(f"errors = 0\n{fault}\n", ["errors"])


def test_required_figures_are_the_echoed_ones(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text('title\n.control\necho "errors = $&errors"\necho "trim code $code"\n'
                    'echo "access_ns = $&access_ns"\n.endc\n')
    assert macro.required_figures(deck) == ["access_ns", "errors"]


def test_macro_deck_sets_the_trim_bits(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("BHARM title\nXtop a b bharm\n.end\n")
    text = macro.macro_deck(deck, "header.spice", "cells.spice", "kit.spice", 6)
    lines = text.splitlines()
    assert lines[0] == "BHARM title"
    assert ".param trim_bit0=0 trim_bit1=1 trim_bit2=1" in lines
    assert lines.index(".include header.spice") < lines.index("Xtop a b bharm")
