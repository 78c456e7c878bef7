import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import fit  # noqa: E402
from foydl.fit import FitError, PumpRunStopped  # noqa: E402

LEVEL = 0.6


def pump_table(path, stop, up_at=(1.3e-9,), step=5e-12, width=480e-12):
    """A pump deck table with an up and a down pulse after each event, cut at stop."""
    rows = ["time i(vhold) v(up) v(dn)"]
    moment_count = int(stop / step) + 1
    for index in range(moment_count):
        time = index * step
        pulse = any(moment + up_at[0] - 1e-9 <= time < moment + up_at[0] - 1e-9 + width for moment, _ in fit.EVENTS)
        rows.append(f"{time:.6e} 1e-9 {1.2 if pulse else 0.0} {1.2 if pulse else 0.0}")
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def write_tables(folder, stop):
    for icp, trim in fit.PUMP_RUNS:
        pump_table(os.path.join(folder, f"pump_{icp}_{trim}.txt"), stop)


# sources

def test_reference_pair_starts_where_it_conducts_and_the_others_at_zero():
    text = fit.pump_sources(3.3, reference_on=True)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "pwl(0.000000e+00 2.5 2.000000e-09 3 " in lines["Vref_p"]
    assert "pwl(0.000000e+00 2.5 2.000000e-09 3.3 " in lines["Vref_n"]
    assert "pwl(0.000000e+00 0 " in lines["Vfb_p"] and "pwl(0.000000e+00 0 " in lines["Vsel_n"]
    assert "pwl(0.000000e+00 0 " in fit.pump_sources(3.3).splitlines()[0]


def test_every_pump_run_starts_without_an_earlier_plot():
    lines = fit.pump_runs(1.2).splitlines()
    assert fit.pump_runs(1.2, runs=fit.PUMP_RUNS[1:2]).count("tran ") == 1
    trans = [number for number, line in enumerate(lines) if line.startswith("tran")]
    clears = [number for number, line in enumerate(lines) if line == "destroy all"]
    assert len(trans) == len(clears) == len(fit.PUMP_RUNS)
    assert all(clear < run for clear, run in zip(clears, trans))
    assert all(previous < clear for previous, clear in zip(trans, clears[1:]))


def test_pump_deck_takes_the_method_and_tolerance():
    for method in ("trap", "gear"):
        deck = fit.pump_deck("h.spice", "n.spice", 1.2, 3.3, method)
        assert f".options method={method} reltol=0.001 " in deck
    assert " reltol=0.0001 " in fit.pump_deck("h.spice", "n.spice", 1.2, 3.3, "gear", reltol=fit.TIGHT_RELTOL)


def test_settling_events_come_before_the_measured_pair():
    moments = [moment for moment, _ in fit.EVENTS]
    assert len(fit.EVENTS) > 2 and fit.EVENTS[0][1] == 0.0
    assert fit.measured_events() == ((moments[-2], -fit.ERROR_S), (moments[-1], fit.ERROR_S))
    assert all(later - earlier == pytest.approx(fit.REF_PERIOD) for earlier, later in zip(moments, moments[1:]))
    assert fit.pump_stop() > moments[-1] + fit.WINDOW[1]


def test_reference_and_ring_edges_of_every_event():
    lines = {line.split()[0]: line for line in fit.pump_sources(3.3).splitlines()}

    def rising(name):
        values = [float(field) for field in lines[name].split("pwl(")[1].rstrip(")").split()]
        points = list(zip(values[0::2], values[1::2]))
        return [(start + stop) / 2 for (start, low), (stop, high) in zip(points, points[1:])
                if stop - start < 30e-12 and high > low]

    references = rising("Vref_p")
    rings = rising("Vfb_p")[1::2]
    assert references == [pytest.approx(moment, abs=1e-15) for moment, _ in fit.EVENTS]
    assert [ring - reference for ring, reference in zip(rings, references)] == [
        pytest.approx(error, abs=1e-15) for _, error in fit.EVENTS]


# tables

def test_a_whole_table_gives_the_run_and_its_overlaps(tmp_path):
    write_tables(tmp_path, fit.pump_stop() + 20e-12)
    (time, current), overlaps = fit.read_pump_run(str(tmp_path), fit.FIT_ICP, fit.NO_TRIM, LEVEL)
    assert time[-1] >= fit.pump_stop() and len(current) == len(time)
    assert set(overlaps) == {-fit.ERROR_S, fit.ERROR_S}
    assert overlaps[fit.ERROR_S] == pytest.approx(480e-12, abs=6e-12)


def test_a_table_that_stops_early_is_a_stopped_run(tmp_path):
    pump_table(os.path.join(tmp_path, f"pump_{fit.CHECK_ICP}_{fit.NO_TRIM}.txt"), 9.12e-9)
    with pytest.raises(PumpRunStopped, match="ends at 9.1200 ns"):
        fit.read_pump_run(str(tmp_path), fit.CHECK_ICP, fit.NO_TRIM, LEVEL)
    with pytest.raises(PumpRunStopped, match="cannot read"):
        fit.read_pump_run(str(tmp_path), fit.FIT_ICP, fit.NO_TRIM, LEVEL)


def test_a_whole_table_without_a_pulse_is_not_retried(tmp_path):
    write_tables(tmp_path, fit.pump_stop() + 20e-12)
    path = os.path.join(tmp_path, f"pump_{fit.FIT_ICP}_{fit.NO_TRIM}.txt")
    with open(path) as handle:
        rows = handle.read().splitlines()
    rows = rows[:1] + [" ".join(row.split()[:3] + ["0.0"]) for row in rows[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    with pytest.raises(FitError, match="no whole down pulse") as caught:
        fit.read_pump_run(str(tmp_path), fit.FIT_ICP, fit.NO_TRIM, LEVEL)
    assert not isinstance(caught.value, PumpRunStopped)


# set-ups

def fake_decks(monkeypatch, whole, stopped_run=None):
    """simulate() that writes a whole table only in the set-ups of whole, and records each deck's name.

    In the other set-ups the run stopped_run (every run if None) stops at 4.5 ns.
    """
    names = []

    def simulate(folder, name, text, tolerate=False):
        names.append(name)
        setup = ("gear" if "method=gear" in text else "trap", "pwl(0.000000e+00 0 " not in text.split("Vref_p")[1].splitlines()[0],
                 float(text.split("reltol=")[1].split()[0]))
        icp, trim = (int(field) for field in text.split("wrdata pump_")[1].split(".txt")[0].split("_"))
        stops = setup not in whole and stopped_run in (None, (icp, trim))
        pump_table(os.path.join(folder, f"pump_{icp}_{trim}.txt"), 4.5e-9 if stops else fit.pump_stop() + 20e-12)
        return ""

    monkeypatch.setattr(fit, "simulate", simulate)
    return names


def test_first_setup_where_every_run_goes_through_is_taken(monkeypatch, tmp_path):
    names = fake_decks(monkeypatch, {("trap", True, fit.RELTOL)}, stopped_run=fit.PUMP_RUNS[1])
    said = []
    runs, overlaps, setup = fit.measure_pump(str(tmp_path), "h.spice", "n.spice", 1.2, 3.3, report=said.append)
    assert setup == "trap, reference from 2.5 V"
    first, second = (f"{icp}_{trim}" for icp, trim in fit.PUMP_RUNS[:2])
    assert names[:4] == [f"model_pump_{first}", f"model_pump_{second}", f"model_pump_{first}_gear",
                         f"model_pump_{second}_gear"]
    assert names[4:] == [f"model_pump_{icp}_{trim}_ref_on" for icp, trim in fit.PUMP_RUNS]
    assert len(said) == 2 and "ends at 4.5000 ns" in said[0] and f"model_pump_{second}.log" in said[0]
    assert set(runs) == set(fit.PUMP_RUNS) and len(overlaps) == 2 * len(fit.PUMP_RUNS)


def test_trapezoidal_deck_is_kept_where_it_runs(monkeypatch, tmp_path):
    names = fake_decks(monkeypatch, {("trap", False, fit.RELTOL), ("gear", False, fit.RELTOL)})
    assert fit.measure_pump(str(tmp_path), "h.spice", "n.spice", 1.2, 3.3, report=print)[2] == "trap"
    assert names == [f"model_pump_{icp}_{trim}" for icp, trim in fit.PUMP_RUNS]


def test_tighter_tolerance_comes_last(monkeypatch, tmp_path):
    names = fake_decks(monkeypatch, {("gear", False, fit.TIGHT_RELTOL)})
    assert fit.measure_pump(str(tmp_path), "h.spice", "n.spice", 1.2, 3.3, report=lambda text: None)[2] == \
        "gear, reltol 0.0001"
    assert names[-len(fit.PUMP_RUNS) - 1:] == ["model_pump_3_64_tight"] + [
        f"model_pump_{icp}_{trim}_gear_tight" for icp, trim in fit.PUMP_RUNS]
    assert len(names) == len(fit.PUMP_SETUPS) - 1 + len(fit.PUMP_RUNS)


def test_every_setup_stopping_fails(monkeypatch, tmp_path):
    names = fake_decks(monkeypatch, set())
    with pytest.raises(FitError, match="every set-up"):
        fit.measure_pump(str(tmp_path), "h.spice", "n.spice", 1.2, 3.3, report=lambda text: None)
    assert len(names) == len(fit.PUMP_SETUPS)


# ngspice logs

@pytest.mark.parametrize("log", [
    "doAnalyses: TRAN:  Timestep too small; time = 9.1225e-09\n",
    "tran simulation(s) aborted\n",
    "Error: Transient op failed, timestep too small\n",
])
def test_a_stopped_run_fails_unless_tolerated(monkeypatch, tmp_path, log):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, log, ""))
    with pytest.raises(FitError, match="ngspice failed"):
        fit.simulate(str(tmp_path), "deck", "* deck\n")
    assert fit.simulate(str(tmp_path), "deck", "* deck\n", tolerate=True) == log


def test_a_clean_log_passes(monkeypatch, tmp_path):
    log = "No. of Data Rows : 1151\nngspice-45 done\n"
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, log, ""))
    assert fit.simulate(str(tmp_path), "deck", "* deck\n") == log
