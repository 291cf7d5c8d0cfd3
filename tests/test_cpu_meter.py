"""The CPU meter: stat lines, polling a made-up /proc, and the table's sums."""
import os

import pytest

from conftest import script

meter = script("cpu_meter")

# utime 300 and stime 50 ticks, start time 4242
STAT = "1234 (ngspice) R 1 1 1 0 -1 4194304 100 0 0 0 300 50 0 0 20 0 1 0 4242 1000 100 0 0"


def fake_process(proc, pid, cwd, stat):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "stat").write_text(stat)
    os.symlink(cwd, folder / "cwd")


def test_stat_known_answer():
    assert meter.read_stat(STAT) == (4242, 350)


def test_stat_name_with_spaces_and_parentheses():
    assert meter.read_stat(STAT.replace("(ngspice)", "(a (b) c)")) == (4242, 350)


@pytest.mark.parametrize("text", ["", "1234 (ngspice) R 1 1", "1234 (ngspice) R 1 1 1 0 -1 4 1 0 0 0 x 50 0 0 20 0 1 0 4242"])
def test_stat_garbled_fails(text):
    with pytest.raises(meter.MeterError):
        meter.read_stat(text)


def test_poll_keeps_only_processes_under_root(tmp_path):
    root = tmp_path / "signoff"
    run = root / "bharm" / "spec" / "halfselect" / "tt_sample_3"
    run.mkdir(parents=True)
    other = tmp_path / "elsewhere"
    other.mkdir()
    proc = tmp_path / "proc"
    fake_process(proc, 1234, run, STAT)
    fake_process(proc, 99, other, STAT.replace("300 50", "7 7"))
    seen = {}
    meter.poll(proc, str(root), seen, 100)
    assert seen == {(1234, 4242): (str(run), 3.5)}


def test_poll_takes_the_last_value_and_tells_reused_pids_apart(tmp_path):
    root = tmp_path / "signoff"
    run = root / "bharm" / "spec" / "hold_snm" / "ff_hot_sample_1"
    run.mkdir(parents=True)
    proc = tmp_path / "proc"
    fake_process(proc, 1234, run, STAT)
    seen = {}
    meter.poll(proc, str(root), seen, 100)
    (proc / "1234" / "stat").write_text(STAT.replace("300 50", "500 100"))
    meter.poll(proc, str(root), seen, 100)
    assert seen[(1234, 4242)][1] == pytest.approx(6.0)
    (proc / "1234" / "stat").write_text(STAT.replace(" 4242 ", " 9999 ").replace("300 50", "10 10"))
    meter.poll(proc, str(root), seen, 100)
    assert seen[(1234, 4242)][1] == pytest.approx(6.0)
    assert seen[(1234, 9999)][1] == pytest.approx(0.2)


def test_table_sums_samples_by_condition():
    text = ("1\t5\t3.00\tbharm/spec/halfselect/tt_sample_1\n"
            "2\t6\t5.00\tbharm/spec/halfselect/tt_sample_2\n"
            "3\t7\t1.00\tbharm/spec/halfselect/tt_sample_2\n"
            "4\t8\t2.00\tbharm/spec/halfselect/ss_cold_sample_1\n"
            "5\t9\t40.00\tbharm/spec/access/tt\n")
    totals = meter.summarise(meter.parse_watch(text))
    assert totals[("bharm/spec/halfselect", "tt")] == (2, pytest.approx(9.0))
    assert totals[("bharm/spec/halfselect", "ss_cold")] == (1, pytest.approx(2.0))
    assert totals[("bharm/spec/access", "tt")] == (1, pytest.approx(40.0))
    assert "| bharm/spec/halfselect | tt | 2 | 9 | 4.5 |" in meter.table(totals)


@pytest.mark.parametrize("text", ["1\t5\t3.00\n", "1\t5\tthree\tbharm/spec/x/tt\n", "1\t5\t3.00\ttt\n"])
def test_garbled_watch_file_fails(text):
    with pytest.raises(meter.MeterError):
        meter.summarise(meter.parse_watch(text))
