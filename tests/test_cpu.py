import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))
from foydl import cpu  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_ngspice_seconds_takes_the_last_cumulative_line():
    log = "Total analysis time (seconds) = 10.1\nother\nTotal analysis time (seconds) = 19.6\n"
    assert cpu.ngspice_seconds(log) == pytest.approx(19.6)


def test_ngspice_seconds_without_rusage_fails():
    with pytest.raises(cpu.CpuError):
        cpu.ngspice_seconds("No. of Data Rows : 30031\n")


@pytest.mark.parametrize("text", ["cpu_s = abc\n", "cpu_s = nan\n", "cpu_s = -3\n", "cpu_s = 1\ncpu_s = 2\n", ""])
def test_printed_seconds_refuses_garbled_or_repeated(text):
    with pytest.raises(cpu.CpuError):
        cpu.printed_seconds(text)


def test_collect_reads_both_logs_and_lists_a_run_without_a_figure():
    runs = cpu.collect(os.path.join(CASES, "cpu_runs"))
    assert runs["spec/dline/tt"] == pytest.approx(481.0)
    assert runs["spec/loop/slow"] == pytest.approx(1200.0)
    assert isinstance(runs["spec/model/fast"], str)
    lines, minutes, missing = cpu.table(runs)
    assert minutes == pytest.approx((481.0 + 1200.0) / 60)
    assert missing == 1
    assert any("spec/model/fast | not printed" in line for line in lines)
    assert "faults/pump" not in runs


def test_table_of_no_runs_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.table(cpu.collect(str(tmp_path)))
