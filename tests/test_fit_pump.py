import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import fit  # noqa: E402
from foydl.fit import FitError, PumpRunStopped  # noqa: E402

LEVEL = 0.6
REF_RAMP = 60e-12
FB_RAMP = 125e-12
FIRST = fit.PUMP_RUNS[0]


def pair_wave(time, edges, ramp, swing=0.3):
    """Differential CML wave of +-swing with linear ramps of the given length centred on the (moment, rising) edges."""
    values = []
    for moment in time:
        level = -swing
        for edge, rising in edges:
            share = min(max((moment - edge) / ramp + 0.5, 0.0), 1.0)
            if rising:
                level = -swing + 2 * swing * share if share > 0 else level
            elif share > 0:
                level = swing - 2 * swing * share
        values.append(level)
    return values


def pump_table(path, stop, key=FIRST, up_at=(1.3e-9,), step=5e-12, width=480e-12, ring_shift=0.0, drop=None):
    """A pump deck table with an up and a down pulse after each event, cut at stop.

    The reference rises at each event with 36 ps edges (20 to 80 %), and the ring
    twice, the second time error + ring_shift after it, with 75 ps edges.
    """
    time = [index * step for index in range(int(stop / step) + 1)]
    events = fit.events(key)
    ref = [(moment, True) for moment, _ in events] + [(moment + 2.5e-9, False) for moment, _ in events]
    ring = []
    for moment, error in events:
        edge = moment + error + ring_shift
        ring += [(edge - fit.RING_PERIOD, True), (edge - fit.RING_PERIOD / 2, False), (edge, True),
                 (edge + fit.RING_PERIOD / 2, False)]
    columns = {"ref_cml": pair_wave(time, sorted(ref), REF_RAMP), "fb_cml": pair_wave(time, sorted(ring), FB_RAMP)}
    names = [name for name in fit.PUMP_COLUMNS if name != drop]
    rows = ["time " + " ".join(names)]
    for index, moment in enumerate(time):
        pulse = any(event + up_at[0] - 1e-9 <= moment < event + up_at[0] - 1e-9 + width for event, _ in events)
        fields = {"v(vctrl)": 0.55, "v(up)": 1.2 if pulse else 0.0, "v(dn)": 1.2 if pulse else 0.0,
                  "ref_cml": columns["ref_cml"][index], "fb_cml": columns["fb_cml"][index]}
        rows.append(f"{moment:.6e} " + " ".join(f"{fields[name]:.6g}" for name in names))
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def table_name(folder, key):
    return os.path.join(folder, f"pump_{fit.run_name(*key)}.txt")


def write_tables(folder):
    for key in fit.PUMP_RUNS:
        pump_table(table_name(folder, key), fit.pump_stop(key) + 20e-12, key)


# sources

def test_reference_pair_starts_where_it_conducts_and_the_others_at_zero():
    text = fit.pump_sources(3.3, reference_on=True)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "pwl(0.000000000e+00 2.5 2.000000000e-09 3 " in lines["Vref_p"]
    assert "pwl(0.000000000e+00 2.5 2.000000000e-09 3.3 " in lines["Vref_n"]
    assert "pwl(0.000000000e+00 0 " in lines["Vfb_p"] and "pwl(0.000000000e+00 0 " in lines["Vsel_n"]
    assert "pwl(0.000000000e+00 0 " in fit.pump_sources(3.3).splitlines()[0]


def test_every_pump_run_starts_without_an_earlier_plot_at_its_own_vctrl():
    lines = fit.pump_runs(1.2).splitlines()
    assert fit.pump_runs(1.2, runs=fit.PUMP_RUNS[1:2]).count("tran ") == 1
    trans = [number for number, line in enumerate(lines) if line.startswith("tran")]
    clears = [number for number, line in enumerate(lines) if line == "destroy all"]
    assert len(trans) == len(clears) == len(fit.PUMP_RUNS)
    assert all(clear < run for clear, run in zip(clears, trans))
    assert all(previous < clear for previous, clear in zip(trans, clears[1:]))
    holds = [line for line in lines if line.startswith("alter vset")]
    assert holds == [f"alter vset dc = {vctrl:g}" for _, _, vctrl in fit.PUMP_RUNS]
    assert "alter vset dc = 0.4" in holds and "alter vset dc = 0.7" in holds


def test_pump_deck_takes_the_method_tolerance_sources_and_vctrl():
    for method in ("trap", "gear"):
        deck = fit.pump_deck("h.spice", "n.spice", 1.2, 3.3, method)
        assert f".options method={method} reltol=0.001 " in deck
    assert " reltol=0.0001 " in fit.pump_deck("h.spice", "n.spice", 1.2, 3.3, "gear", reltol=fit.TIGHT_RELTOL)
    deck = fit.pump_deck("h.spice", "n.spice", 1.2, 3.3, runs=((fit.FIT_ICP, fit.NO_TRIM, 0.7),))
    assert "Vset vctrl_set 0 0.7\n" in deck and f"Rset vctrl vctrl_set {fit.SET_OHMS:g}\n" in deck
    assert f"Rfb_p fb_src_p fb_p {fit.FB_SOURCE[0]:g}\n" in deck and f"Rref_n ref_src_n ref_n {fit.REF_SOURCE[0]:g}\n" in deck
    assert f"Cfan_fb_n fb_n 0 {fit.FB_SOURCE[1]:g}\n" in deck and "Rsel_p sel_src_p sel_p 50\n" in deck


def test_runs_cover_three_vctrl_points_the_trim_step_and_two_check_codes():
    assert [key for key in fit.PUMP_RUNS if key[:2] == (fit.FIT_ICP, fit.NO_TRIM)] == [
        (fit.FIT_ICP, fit.NO_TRIM, vctrl) for vctrl in fit.BALANCE_V]
    assert len(fit.BALANCE_V) >= 3 and fit.GAIN_V in fit.BALANCE_V
    assert (fit.FIT_ICP, fit.NO_TRIM + fit.TRIM_STEPS, fit.GAIN_V) in fit.PUMP_RUNS
    assert {(code, fit.NO_TRIM, fit.GAIN_V) for code in (1, 7)} <= set(fit.PUMP_RUNS)


def test_settling_events_come_before_the_measured_ones_of_both_signs_and_sizes():
    events = fit.events(FIRST)
    moments = [moment for moment, _ in events]
    assert len(events) == 6 and events[0][1] == 0.0 and events[1][1] == 0.0
    assert [error for _, error in fit.measured_events(FIRST)] == [-20e-12, 20e-12, -5e-12, 5e-12]
    assert all(later - earlier == pytest.approx(fit.REF_PERIOD) for earlier, later in zip(moments, moments[1:]))
    assert fit.pump_stop(FIRST) > moments[-1] + fit.WINDOW[1]
    assert fit.WINDOW[1] - fit.WINDOW[0] == pytest.approx(fit.REF_PERIOD)
    check = (7, fit.NO_TRIM, fit.GAIN_V)
    assert [error for _, error in fit.measured_events(check)] == [-20e-12, 20e-12]
    assert fit.pump_stop(check) == pytest.approx(fit.pump_stop(FIRST) - 2 * fit.REF_PERIOD)
    assert "tran 2e-11 2.32e-08 " in fit.pump_runs(1.2, runs=(check,))


def source_edges(line, lead):
    values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    return [(start + stop) / 2 + lead for (start, low), (stop, high) in zip(points, points[1:])
            if stop - start < 30e-12 and high > low]


def test_reference_and_ring_sources_lead_by_their_own_delay():
    lines = {line.split()[0]: line for line in fit.pump_sources(3.3).splitlines()}
    ref_lead, fb_lead = fit.source_lead(fit.REF_SOURCE), fit.source_lead(fit.FB_SOURCE)
    assert fb_lead == pytest.approx(fit.FB_SOURCE[0] * (fit.FB_SOURCE[1] + fit.WIRE_F) * 0.6931, rel=1e-3)
    assert 10e-12 < ref_lead < fb_lead < 60e-12
    references = source_edges(lines["Vref_p"], ref_lead)
    rings = source_edges(lines["Vfb_p"], fb_lead)[1::2]
    events = fit.events(FIRST)
    assert references == [pytest.approx(moment, abs=1e-15) for moment, _ in events]
    assert [ring - reference for ring, reference in zip(rings, references)] == [
        pytest.approx(error, abs=1e-15) for _, error in events]
    assert source_edges(lines["Vsel_p"], 0.0)[0] == pytest.approx(events[0][0] - fit.SEL_EARLY, abs=1e-15)
    check = fit.pump_sources(3.3, key=(1, fit.NO_TRIM, fit.GAIN_V)).splitlines()[0]
    assert len(source_edges(check, ref_lead)) == len(fit.events((1, fit.NO_TRIM, fit.GAIN_V))) == 4


# tables

def test_a_whole_table_gives_the_errors_edges_and_overlaps(tmp_path):
    pump_table(table_name(tmp_path, FIRST), fit.pump_stop(FIRST) + 20e-12)
    run, overlaps = fit.read_pump_run(str(tmp_path), *FIRST, LEVEL)
    assert run["time"][-1] >= fit.pump_stop(FIRST) and len(run["vctrl"]) == len(run["time"])
    assert run["vset"] == FIRST[2] and run["events"] == fit.measured_events(FIRST)
    assert set(overlaps) == set(fit.MEASURED_ERRORS)
    assert overlaps[fit.ERROR_S] == pytest.approx(480e-12, abs=6e-12)
    assert run["errors"] == [pytest.approx(error, abs=0.2e-12) for error in fit.MEASURED_ERRORS]
    assert run["ref_edge"] == pytest.approx(0.6 * REF_RAMP, abs=1e-12)
    assert run["fb_edge"] == pytest.approx(0.6 * FB_RAMP, abs=1e-12)


def test_errors_come_from_the_pairs_not_the_sources(tmp_path):
    pump_table(table_name(tmp_path, FIRST), fit.pump_stop(FIRST) + 20e-12, ring_shift=-3e-12)
    run, _ = fit.read_pump_run(str(tmp_path), *FIRST, LEVEL)
    assert run["errors"] == [pytest.approx(error - 3e-12, abs=0.2e-12) for error in fit.MEASURED_ERRORS]


def test_a_ring_edge_far_from_its_event_fails(tmp_path):
    pump_table(table_name(tmp_path, FIRST), fit.pump_stop(FIRST) + 20e-12, ring_shift=fit.EDGE_SEARCH + 10e-12)
    with pytest.raises(FitError, match="0 rising ring crossings"):
        fit.read_pump_run(str(tmp_path), *FIRST, LEVEL)


def test_a_pair_that_never_reaches_its_swing_has_no_edge_time():
    time = [index * 1e-12 for index in range(400)]
    small = pair_wave(time, [(200e-12, True)], 60e-12, swing=0.1)
    with pytest.raises(FitError, match="does not span"):
        fit.rise_time(time, small, 200e-12)


def test_a_table_without_its_pair_columns_fails(tmp_path):
    pump_table(table_name(tmp_path, FIRST), fit.pump_stop(FIRST) + 20e-12, drop="fb_cml")
    with pytest.raises(FitError, match="no column fb_cml"):
        fit.read_pump_run(str(tmp_path), *FIRST, LEVEL)


def test_a_table_that_stops_early_is_a_stopped_run(tmp_path):
    key = (fit.FIT_ICP, fit.NO_TRIM, 0.7)
    pump_table(table_name(tmp_path, key), 9.12e-9, key)
    with pytest.raises(PumpRunStopped, match="ends at 9.1200 ns"):
        fit.read_pump_run(str(tmp_path), *key, LEVEL)
    with pytest.raises(PumpRunStopped, match="cannot read"):
        fit.read_pump_run(str(tmp_path), fit.FIT_ICP, fit.NO_TRIM, 0.4, LEVEL)


def test_a_whole_table_without_a_pulse_is_not_retried(tmp_path):
    write_tables(tmp_path)
    path = table_name(tmp_path, FIRST)
    with open(path) as handle:
        rows = handle.read().splitlines()
    rows = rows[:1] + [" ".join(row.split()[:3] + ["0.0"] + row.split()[4:]) for row in rows[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    with pytest.raises(FitError, match="no whole down pulse") as caught:
        fit.read_pump_run(str(tmp_path), *FIRST, LEVEL)
    assert not isinstance(caught.value, PumpRunStopped)


# set-ups

TABLES = {}


def copy_table(path, key, stopped):
    """pump_table() for run key at path, whole or stopped at 4.5 ns, made once for each."""
    stop = 4.5e-9 if stopped else fit.pump_stop(key) + 20e-12
    if (key, stop) not in TABLES:
        pump_table(path, stop, key)
        with open(path) as handle:
            TABLES[(key, stop)] = handle.read()
    with open(path, "w") as handle:
        handle.write(TABLES[(key, stop)])


def fake_decks(monkeypatch, whole, stopped_run=None):
    """simulate() that writes a whole table only in the set-ups of whole, and records each deck's name.

    In the other set-ups the run stopped_run (every run if None) stops at 4.5 ns.
    """
    names = []

    def simulate(folder, name, text, tolerate=False):
        names.append(name)
        setup = ("gear" if "method=gear" in text else "trap", "pwl(0.000000000e+00 0 " not in text.split("Vref_p")[1].splitlines()[0],
                 float(text.split("reltol=")[1].split()[0]))
        icp, trim, vctrl = text.split("wrdata pump_")[1].split(".txt")[0].split("_")
        key = (int(icp), int(trim), float(vctrl))
        stops = setup not in whole and stopped_run in (None, key)
        copy_table(table_name(folder, key), key, stops)
        return ""

    monkeypatch.setattr(fit, "simulate", simulate)
    return names


def deck_names(suffix=""):
    return [f"model_pump_{fit.run_name(*key)}{suffix}" for key in fit.PUMP_RUNS]


def test_first_setup_where_every_run_goes_through_is_taken(monkeypatch, tmp_path):
    names = fake_decks(monkeypatch, {("trap", True, fit.RELTOL)}, stopped_run=fit.PUMP_RUNS[1])
    said = []
    runs, overlaps, setup = fit.measure_pump(str(tmp_path), "h.spice", "n.spice", 1.2, 3.3, report=said.append)
    assert setup == "trap, reference from 2.5 V"
    first, second = deck_names()[:2]
    assert names[:4] == [first, second, first + "_gear", second + "_gear"]
    assert names[4:] == deck_names("_ref_on")
    assert len(said) == 2 and "ends at 4.5000 ns" in said[0] and f"{second}.log" in said[0]
    assert set(runs) == set(fit.PUMP_RUNS)
    assert len(overlaps) == sum(len(fit.measured_errors(key)) for key in fit.PUMP_RUNS) == 18
    assert second == "model_pump_3_64_0.55"


def test_trapezoidal_deck_is_kept_where_it_runs(monkeypatch, tmp_path):
    names = fake_decks(monkeypatch, {("trap", False, fit.RELTOL), ("gear", False, fit.RELTOL)})
    assert fit.measure_pump(str(tmp_path), "h.spice", "n.spice", 1.2, 3.3, report=print)[2] == "trap"
    assert names == deck_names()


def test_tighter_tolerance_comes_last(monkeypatch, tmp_path):
    names = fake_decks(monkeypatch, {("gear", False, fit.TIGHT_RELTOL)})
    assert fit.measure_pump(str(tmp_path), "h.spice", "n.spice", 1.2, 3.3, report=lambda text: None)[2] == \
        "gear, reltol 0.0001"
    assert names[-len(fit.PUMP_RUNS) - 1:] == [deck_names("_tight")[0]] + deck_names("_gear_tight")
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
