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


def test_macro_deck_states_the_corner_params_again_before_end(tmp_path):
    # a deck's default (.param vddp_v = {vdd}) must not hide a crossing corner's vddp_v
    deck = tmp_path / "bench.sp"
    deck.write_text("BHARM title\n.param vddp_v = {vdd}\nXtop a b bharm\n.control\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.lib models.lib mos_ss\n.param vdd=1.32\n.param vddp_v=1.08\n")
    corner = macro.corner_params(header)
    assert corner == [".param vdd=1.32", ".param vddp_v=1.08"]
    lines = macro.macro_deck(deck, str(header), "cells.spice", "kit.spice", 3, (), corner).splitlines()
    assert lines[-1] == ".end"
    assert lines.index(".param vddp_v=1.08") > lines.index(".param vddp_v = {vdd}")
    assert lines.index(".param vddp_v=1.08") > lines.index(".endc")


# lowest column bias

def test_bias_low_known_value():
    # ss_cold nominal: 344.17 mV at -40 C on a part trimmed to 290.84 mV; the drift-scaled low end of
    # the quantisation (339.93 mV) is below VBIAS, less 40 mV of ripple
    assert macro.bias_low(0.34417, 0.29084) == pytest.approx(0.29993, abs=2e-5)


def test_bias_low_takes_vbias_when_lower():
    # a part trimmed high (310 mV) that sits at 284 mV at 85 C: VBIAS itself is the lower end
    assert macro.bias_low(0.284, 0.310) == pytest.approx(0.28725 * 0.284 / 0.310 - 0.040)
    assert macro.bias_low(0.250, 0.2875) == pytest.approx(0.250 * 0.28725 / 0.2875 - 0.040)
    assert macro.bias_low(0.2870, 0.2880) < macro.bias_low(0.2880, 0.2870)


@pytest.mark.parametrize("vbias, trimmed", [(0.0, 0.3), (0.3, 0.0), (-0.3, 0.3), (0.3, 2.0), (float("nan"), 0.3)])
def test_bias_low_refuses_garbage(vbias, trimmed):
    with pytest.raises(macro.MacroError):
        macro.bias_low(vbias, trimmed)


def test_run_ngspice_logs_its_cpu_time(tmp_path):
    """The run's CPU time goes into its log as a line that is not a figure, and fails nothing."""
    deck = "cpu time\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    log = macro.run_ngspice(tmp_path, "cpu.sp", deck, minutes=1)
    line = [text for text in log.splitlines() if text.startswith("ngspice CPU time of cpu.sp: ")]
    assert len(line) == 1
    seconds = float(line[0].split(": ")[1].split(" s")[0])
    assert 0 <= seconds < 60
    assert macro.check_log(log, ["va"])["va"] == pytest.approx(1.0)
    assert "ngspice CPU time" in (tmp_path / "cpu.log").read_text()


# the trim and the corner point in one ngspice run

@pytest.mark.parametrize("volts", [
    (0.24, 0.26, 0.28, 0.305, 0.33, 0.36, 0.39, 0.42),
    (0.20, 0.22, 0.24, 0.26, 0.28, 0.296, 0.33, 0.36),
    (0.31, 0.33, 0.35, 0.37, 0.39, 0.41, 0.43, 0.45),
    (0.10, 0.12, 0.14, 0.16, 0.18, 0.20, 0.22, 0.24),
])
def test_pick_lines_pick_as_trim_does(tmp_path, volts):
    """ngspice's pick in the control section is trim.pick_code's, the ends of the range included."""
    control = ["op", "set best = -1", "set besterr = 1"]
    for code, value in enumerate(volts):
        control += [f"let vb = {value}"] + macro.pick_lines(code)
    deck = "pick\nr1 a 0 1k\n.control\n" + "\n".join(control) + '\necho "picked $best"\n.endc\n.end\n'
    log = macro.run_ngspice(tmp_path, "pick.sp", deck, minutes=1)
    picked = [line.split()[1] for line in log.splitlines() if line.startswith("picked ")]
    assert picked == [str(macro.trim.pick_code(list(enumerate(volts))).code)]


def fake_trim_run(monkeypatch, corner_code):
    """A trim run whose sweep picks code 2 (0.30 V) and whose corner point was taken at corner_code."""
    sweep = [f"point sweep {code} 27.0 1.2 0 {0.24 + 0.03 * code:.3f} {0.24 + 0.03 * code:.3f}" for code in range(8)]
    log = "\n".join(sweep + [f"point corner {corner_code} -40.0 1.08 1 0.35 0.34", "sweep done"]) + "\n"
    monkeypatch.setattr(macro, "run_ngspice", lambda *args, **kwargs: log)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")


def test_trim_and_bias_refuses_a_corner_point_at_another_code(tmp_path, monkeypatch):
    fake_trim_run(monkeypatch, 3)
    with pytest.raises(macro.MacroError, match="trim picks code 2"):
        macro.trim_and_bias(tmp_path, "header.spice", "cells.spice", "load.spice")


def test_trim_and_bias_takes_the_corner_point_of_the_trimmed_code(tmp_path, monkeypatch):
    fake_trim_run(monkeypatch, 2)
    trimmed, vbias, low = macro.trim_and_bias(tmp_path, "header.spice", "cells.spice", "load.spice")
    assert (trimmed.code, vbias) == (2, 0.35)
    assert low == pytest.approx(macro.bias_low(0.35, 0.30))
