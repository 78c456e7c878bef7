import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import model_run  # noqa: E402
from foydl.model_run import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_cold_start_figures_are_read():
    found = model_run.figures(case("model_cold_ok.txt"), model_run.COLD_START_FIGURES)
    assert found["locked"] == 1
    assert found["cold_lock_us"] == pytest.approx(6.125)
    assert found["trim"] == 61
    assert found["vctrl_v"] == pytest.approx(0.5215)
    assert "loop_gain_g" not in found


def test_a_missing_figure_fails():
    with pytest.raises(ModelError, match="trim"):
        model_run.figures(case("model_cold_no_trim.txt"), model_run.COLD_START_FIGURES)


def test_a_garbled_or_repeated_figure_fails():
    text = case("model_cold_ok.txt")
    with pytest.raises(ModelError, match="cold_lock_us"):
        model_run.figures(text.replace("cold_lock_us = 6.1250", "cold_lock_us = six"), model_run.COLD_START_FIGURES)
    with pytest.raises(ModelError, match="twice"):
        model_run.figures(text + "band = 5\n", model_run.COLD_START_FIGURES)


def test_step_errors_in_cycle_order():
    text = case("model_step_ok.txt")
    shuffled = "\n".join(reversed(text.strip().splitlines())) + "\n"
    assert model_run.errors(shuffled, 4) == [30.0, 21.0, 14.7, 10.29]


def test_a_step_run_with_a_missing_cycle_fails():
    with pytest.raises(ModelError, match="cycles \\[2\\]"):
        model_run.errors(case("model_step_gap.txt"), 4)
    with pytest.raises(ModelError, match="twice"):
        model_run.errors(case("model_step_ok.txt") + "error_ps 1 20.0\n", 4)


def test_worst_lock_time_in_both_orders():
    fast = {"locked": 1, "cold_lock_us": 5.5}
    slow = {"locked": 1, "cold_lock_us": 7.25}
    assert model_run.worst_lock_us([fast, slow]) == 7.25
    assert model_run.worst_lock_us([slow, fast]) == 7.25


def test_a_start_that_never_locks_counts_above_the_limit():
    never = {"locked": 0, "cold_lock_us": -1.0}
    fast = {"locked": 1, "cold_lock_us": 5.5}
    assert model_run.worst_lock_us([fast, never]) > 10
    assert model_run.worst_lock_us([never, fast]) > 10
    with pytest.raises(ModelError):
        model_run.worst_lock_us([])


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        model_run.cold_start(str(tmp_path / "none.txt"), 16, 2)


def test_a_missing_testbench_fails(tmp_path):
    with pytest.raises(ModelError, match="no testbench"):
        model_run.sources("tb_cold_start", root=str(tmp_path))


def fake_root(tmp_path, body):
    (tmp_path / "model").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "model" / "tb_fake.sv").write_text(
        "module tb_fake;\n  string params;\n  initial begin\n"
        "    if (!$value$plusargs(\"params=%s\", params)) $fatal(1, \"no params\");\n"
        f"{body}    $finish;\n  end\nendmodule\n")
    (tmp_path / "run").mkdir()
    params = tmp_path / "run" / "params.txt"
    params.write_text("corner tt\n")
    return str(tmp_path), str(params)


def test_a_runner_is_built_and_its_lines_read(tmp_path):
    root, params = fake_root(tmp_path, '    $display("bandwidth_mhz = 11.5");\n    $display("loop_gain_g = 0.3");\n')
    text = model_run.run("tb_fake", params, {"n": 16}, root=root)
    assert model_run.figures(text, model_run.BANDWIDTH_FIGURES) == {"bandwidth_mhz": 11.5, "loop_gain_g": 0.3}


def test_a_runner_that_stops_fails(tmp_path):
    root, params = fake_root(tmp_path, '    $fatal(1, "missing key cap_f");\n')
    with pytest.raises(ModelError, match="stopped"):
        model_run.run("tb_fake", params, {"n": 16}, root=root)
