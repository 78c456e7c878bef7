import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "..", "cases")

spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(HERE, "..", "..", "benches", "logic.py"))
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_a_clean_case_has_no_failures_and_keeps_its_figures():
    failed, figures = logic_bench.parse_case(text("logic_case_pass.txt"), "cold")
    assert failed == []
    assert figures["cold_lock_us"] == pytest.approx(7.807)


def test_failed_checks_are_named_and_counted():
    failed, _ = logic_bench.parse_case(text("logic_case_fail.txt"), "skip")
    assert failed == ["skip_drops_lock", "skip_status_loss_of_lock"]


def test_a_run_that_stopped_early_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case(text("logic_case_cut.txt"), "skip")


def test_the_summary_of_another_case_is_not_taken():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case(text("logic_case_pass.txt"), "skip")


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case(text("logic_case_garbled.txt"), "cal_fail")


def test_a_summary_that_disagrees_with_the_checks_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case(text("logic_case_miscount.txt"), "relock")


def test_reset_count_is_read():
    assert logic_bench.parse_reset(text("logic_reset_two.txt")) == 2


def test_reset_without_its_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text("logic_reset_missing.txt"))


def test_a_simulation_that_exits_with_an_error_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(["vvp", "-n", os.path.join(CASES, "missing.vvp")])
