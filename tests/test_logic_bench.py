import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case_text(results, name="cold"):
    lines = [f"check {check} {'pass' if passed else 'FAIL at 1.0 ns'}" for check, passed in results]
    failed = sum(1 for _, passed in results if not passed)
    return "\n".join(lines + [f"case {name} failures = {failed}", f"case {name} done"])


def test_parse_case_splits_passed_and_failed():
    failed, passed, _ = logic.parse_case(case_text([("a", True), ("b", False), ("c", True)]), "cold")
    assert failed == ["b"] and passed == ["a", "c"]


def test_parse_case_needs_its_summary():
    with pytest.raises(logic.BenchError):
        logic.parse_case("check a pass\n", "cold")
    with pytest.raises(logic.BenchError):
        logic.parse_case("check a FAIL\ncase cold failures = 0\ncase cold done", "cold")


@pytest.mark.parametrize("order", [0, 1])
def test_a_listed_check_is_a_miss_and_an_unlisted_one_fails(order):
    failed = [["listed_check", "other_check"], ["other_check", "listed_check"]][order]
    unlisted, misses, stale = logic.count_failures(failed, ["fine"], {"listed_check", "jitter_budget"})
    assert unlisted == ["other_check"] and misses == ["listed_check"] and stale == []


def test_a_listed_check_that_passes_everywhere_counts():
    unlisted, misses, stale = logic.count_failures([], ["listed_check", "fine"], {"listed_check"})
    assert (unlisted, misses, stale) == ([], [], ["listed_check"])
    # failing in one run and passing in another is still a miss
    unlisted, misses, stale = logic.count_failures(["listed_check"], ["listed_check"], {"listed_check"})
    assert (unlisted, misses, stale) == ([], ["listed_check"], [])


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\n\nfoydl:spec:rj   not built\nlisted_check  a reason\n  # indented comment\n")
    assert logic.pending_keys(str(path)) == {"foydl:spec:rj", "listed_check"}
    with pytest.raises(logic.BenchError):
        logic.pending_keys(str(tmp_path / "missing"))
