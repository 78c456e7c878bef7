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
    failed, passed, figures = logic_bench.parse_case(text("logic_case_pass.txt"), "cold")
    assert failed == [] and passed
    assert figures["cold_lock_us"] == pytest.approx(7.807)


def test_failed_checks_are_named_and_counted():
    failed, _, _ = logic_bench.parse_case(text("logic_case_fail.txt"), "skip")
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


@pytest.mark.parametrize("order", [0, 1])
def test_a_listed_check_is_a_miss_and_an_unlisted_one_fails(order):
    failed = [["listed_check", "other_check"], ["other_check", "listed_check"]][order]
    unlisted, misses, stale = logic_bench.count_failures(failed, ["fine"], {"listed_check", "jitter_budget"})
    assert unlisted == ["other_check"] and misses == ["listed_check"] and stale == []


def test_a_listed_check_that_passes_everywhere_counts():
    unlisted, misses, stale = logic_bench.count_failures([], ["listed_check", "fine"], {"listed_check"})
    assert (unlisted, misses, stale) == ([], [], ["listed_check"])
    # failing in one run and passing in another is still a miss
    unlisted, misses, stale = logic_bench.count_failures(["listed_check"], ["listed_check"], {"listed_check"})
    assert (unlisted, misses, stale) == ([], ["listed_check"], [])


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\n\nfoydl:spec:rj   not built\nlisted_check  a reason\n  # indented comment\n")
    assert logic_bench.pending_keys(str(path)) == {"foydl:spec:rj", "listed_check"}
    with pytest.raises(logic_bench.BenchError):
        logic_bench.pending_keys(str(tmp_path / "missing"))
