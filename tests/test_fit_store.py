import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import fit, fit_store  # noqa: E402

PARAMS = os.path.join(os.path.dirname(__file__), "cases", "model_params_tt.txt")


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist.write_text(".subckt cell a b\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VDD33", "3.3")):
        monkeypatch.setenv(name, str(value))
    return tmp_path


def fake_fit(calls):
    def measure_and_fit(folder, corner, report=print):
        calls.append(folder)
        report("fitted line one")
        report("fitted line two")
        path = os.path.join(folder, fit.PARAMS_NAME)
        with open(PARAMS) as source, open(path, "w") as target:
            target.write(source.read())
        return path
    return measure_and_fit


def test_the_second_bench_takes_the_first_ones_fit(corner, monkeypatch):
    calls, printed = [], []
    monkeypatch.setattr(fit, "measure_and_fit", fake_fit(calls))
    first, second = corner / "first", corner / "second"
    first.mkdir()
    second.mkdir()
    store = str(corner / "store")
    fit_store.fitted(str(first), "tt", "model", report=printed.append, store=store)
    path = fit_store.fitted(str(second), "tt", "loop", report=printed.append, store=store)
    assert calls == [str(first)]
    assert open(path).read() == open(PARAMS).read()
    assert printed[2].startswith(f"fit taken from the model bench's run in {first}")
    assert printed[3:] == ["fitted line one", "fitted line two"]


def test_a_changed_netlist_fits_again(corner, monkeypatch):
    calls = []
    monkeypatch.setattr(fit, "measure_and_fit", fake_fit(calls))
    store = str(corner / "store")
    fit_store.fitted(str(corner), "tt", "model", report=lambda line: None, store=store)
    (corner / "cells.spice").write_text(".subckt cell a b c\n.ends\n")
    fit_store.fitted(str(corner), "tt", "loop", report=lambda line: None, store=store)
    assert len(calls) == 2


def test_a_failed_fit_leaves_nothing_to_take(corner, monkeypatch):
    def failing(folder, corner, report=print):
        raise fit.FitError("pump run stopped")
    monkeypatch.setattr(fit, "measure_and_fit", failing)
    store = str(corner / "store")
    with pytest.raises(fit.FitError):
        fit_store.fitted(str(corner), "tt", "model", report=lambda line: None, store=store)
    assert not [name for name in os.listdir(store) if not name.endswith(".lock")]


def test_a_missing_header_fails(corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner / "absent.spice"))
    with pytest.raises(fit.FitError):
        fit_store.fitted(str(corner), "tt", "model", report=lambda line: None, store=str(corner / "store"))


def test_benches_whose_netlists_differ_only_in_comments_share_a_fit(corner, monkeypatch):
    calls = []
    monkeypatch.setattr(fit, "measure_and_fit", fake_fit(calls))
    store = str(corner / "store")
    (corner / "cells.spice").write_text("* The cells of bench model\n.subckt cell a b\n.ends\n")
    fit_store.fitted(str(corner), "tt", "model", report=lambda line: None, store=store)
    (corner / "cells.spice").write_text("* The cells of bench loop\n.subckt cell a b\n.ends\n")
    fit_store.fitted(str(corner), "tt", "loop", report=lambda line: None, store=store)
    assert len(calls) == 1
