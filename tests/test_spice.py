import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import spice  # noqa: E402


class Missing(Exception):
    pass


def test_a_missing_kit_model_raises_the_callers_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(Missing):
        spice.spiceinit(str(tmp_path), Missing)
    assert not (tmp_path / ".spiceinit").exists()


def test_the_set_up_names_one_thread_and_every_model(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models.mkdir(parents=True)
    for name in spice.MODELS:
        (models / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    spice.spiceinit(str(tmp_path), Missing)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert [line.split("/")[-1] for line in lines if line.startswith("osdi")] == list(spice.MODELS)


def read_case(name):
    with open(os.path.join(os.path.dirname(__file__), "cases", name)) as handle:
        return handle.read()


def test_stops_that_the_deck_ran_again_are_listed():
    stopped = spice.retried_stops(read_case("log_retried.txt"))
    assert stopped == [(14, 0.80, 1, 2.93017e-09), (15, 0.80, 1, 8.93473e-10)]


def test_a_clean_log_has_no_stops():
    assert spice.retried_stops("No. of Data Rows : 1245\nfreq_band0_0.80 = 4.9936\nngspice-45 done\n") == []


@pytest.mark.parametrize("name, found", [
    ("log_stop_unnoted.txt", "stopped at 8.93473e-10 s was not run again"),
    ("log_note_unstopped.txt", "band 15 at 0.8 V, try 1"),
    ("log_note_elsewhere.txt", "stopped at 8.93473e-10 s was not run again"),
    ("log_stop_no_abort.txt", "2 time-step stops and 1 aborted runs"),
    ("log_other_error.txt", "Error: measure"),
    ("log_note_garbled.txt", "garbled retry note"),
])
def test_a_failure_that_the_deck_did_not_repair_raises(name, found):
    with pytest.raises(spice.LogError, match=found):
        spice.retried_stops(read_case(name), name)


@pytest.mark.parametrize("line", ["ERROR: band 3 at vctrl 0.35 stopped in every try",
                                  "doAnalyses: Too many iterations without convergence",
                                  "Simulation interrupted due to error!"])
def test_any_other_failure_line_raises(line):
    with pytest.raises(spice.LogError):
        spice.retried_stops(read_case("log_retried.txt") + line + "\n")
