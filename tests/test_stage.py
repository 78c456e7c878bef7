import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import stage  # noqa: E402
from foydl.stage import StageError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")
PERIOD = 312.5e-12
STEP = 0.5e-12


def square(period, delay_rise=0.0, delay_fall=0.0, stop=3e-9, edge=10e-12, sign=1.0):
    """A differential CML wave of +-0.3 V with linear edges, rising at k * period + delay_rise
    and falling half a period later plus delay_fall."""
    time = [index * STEP for index in range(int(stop / STEP))]
    rise = delay_rise
    fall = rise + period / 2 + delay_fall
    value = []
    for moment in time:
        phase = moment % period
        if abs(phase - rise) <= edge / 2:
            level = (phase - rise) / (edge / 2)
        elif abs(phase - fall) <= edge / 2:
            level = -(phase - fall) / (edge / 2)
        elif rise < phase < fall:
            level = 1.0
        else:
            level = -1.0
        value.append(sign * 0.3 * level)
    return time, value


# ring period

def test_settled_window_gives_the_known_period():
    time, ring = square(PERIOD, delay_rise=20e-12)
    period, (start, stop) = stage.settled_window(time, ring)
    assert period == pytest.approx(PERIOD, abs=0.01e-12)
    assert stop - start == pytest.approx(3 * PERIOD, abs=0.03e-12)
    assert stop == pytest.approx(9 * PERIOD + 20e-12, abs=0.01e-12)


def test_settled_window_refuses_a_run_too_short_to_settle():
    time, ring = square(PERIOD, delay_rise=20e-12, stop=1.5e-9)
    with pytest.raises(StageError, match="before the ring has settled"):
        stage.settled_window(time, ring)
    time, ring = square(PERIOD, delay_rise=20e-12, stop=1.0e-9)
    with pytest.raises(StageError, match="rising ring edges"):
        stage.settled_window(time, ring)


# stage delay

def test_stage_delay_reads_each_edge_apart():
    time, before = square(PERIOD, delay_rise=20e-12)
    _, after = square(PERIOD, delay_rise=50e-12, delay_fall=40e-12)
    delays = stage.stage_delay(time, before, after, 1e-9, 2.5e-9)
    assert delays["rise"] == pytest.approx(30e-12, abs=0.01e-12)
    assert delays["fall"] == pytest.approx(70e-12, abs=0.01e-12)
    assert delays["mean"] == pytest.approx(50e-12, abs=0.01e-12)


def test_stage_delay_refuses_an_inverted_output():
    time, before = square(PERIOD, delay_rise=20e-12)
    _, after = square(PERIOD, delay_rise=50e-12, sign=-1.0)
    with pytest.raises(StageError, match="before the input turns"):
        stage.stage_delay(time, before, after, 1e-9, 2.5e-9)


def test_stage_delay_refuses_a_still_output_and_a_short_window():
    time, before = square(PERIOD, delay_rise=20e-12)
    with pytest.raises(StageError, match="no rise of the output"):
        stage.stage_delay(time, before, [-0.3] * len(time), 1e-9, 2.5e-9)
    _, after = square(PERIOD, delay_rise=50e-12)
    with pytest.raises(StageError, match="need 2"):
        stage.stage_delay(time, before, after, 1e-9, 1.2e-9)


def test_read_point_fails_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(StageError, match="cannot read"):
        stage.read_point(str(tmp_path / "stage_high.txt"))
    with pytest.raises(StageError, match="not a number"):
        stage.read_point(os.path.join(CASES, "stage_ring_garbled.txt"))


def test_read_point_from_a_table(tmp_path):
    time, ring = square(PERIOD, delay_rise=20e-12)
    _, first = square(PERIOD, delay_rise=100e-12)
    _, second = square(PERIOD, delay_rise=125e-12, delay_fall=20e-12)
    path = tmp_path / "stage_high.txt"
    rows = [" time fbd n1d tap2d"] + [f" {t:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(time, ring, first, second)]
    path.write_text("\n".join(rows) + "\n")
    period, delays = stage.read_point(str(path))
    assert period == pytest.approx(PERIOD, abs=0.01e-12)
    assert delays["rise"] == pytest.approx(25e-12, abs=0.01e-12)
    assert delays["fall"] == pytest.approx(45e-12, abs=0.01e-12)


# factors

def test_factor_is_extracted_over_schematic():
    assert stage.factor(45e-12, 30e-12) == pytest.approx(1.5)
    assert stage.factor(3.0e9, 4.0e9) == pytest.approx(0.75)


@pytest.mark.parametrize("extracted, schematic", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0),
                                                  (1.0, math.inf), (None, 1.0)])
def test_factor_refuses_a_value_that_is_no_measurement(extracted, schematic):
    with pytest.raises(StageError):
        stage.factor(extracted, schematic)


def test_factors_need_the_same_points():
    assert stage.factors({"high": 2.0, "low": 3.0}, {"high": 4.0, "low": 2.0}) == {"high": 0.5, "low": 1.5}
    with pytest.raises(StageError, match="points differ"):
        stage.factors({"high": 2.0}, {"high": 4.0, "low": 2.0})
    with pytest.raises(StageError, match="points differ"):
        stage.factors({}, {})


@pytest.mark.parametrize("ratios, largest, expected", [
    ({"high": 1.20, "low": 1.10}, True, ("high", 1.20)),
    ({"high": 1.10, "low": 1.20}, True, ("low", 1.20)),
    ({"high": 0.80, "low": 0.90}, False, ("high", 0.80)),
    ({"high": 0.90, "low": 0.80}, False, ("low", 0.80)),
])
def test_worst_picks_either_end_in_either_order(ratios, largest, expected):
    assert stage.worst(ratios, largest) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(StageError):
        stage.worst({}, True)


# wiring capacitance

def test_wiring_sums_every_capacitor_on_a_port_net():
    wiring = stage.wiring_capacitance(os.path.join(CASES, "stage_extracted_ok.spice"))
    expected = {"out_p": 2.25, "out_n": 1.85, "in_p": 1.1, "in_n": 1.2, "itail": 3.0, "vgate": 6.0,
                "band0": 0.5, "band1": 0.6, "band2": 0.7, "band3": 0.8}
    assert wiring == pytest.approx(expected, abs=1e-9)
    assert wiring["out_p"] - wiring["out_n"] == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("text, value", [("4.4641e-16", 4.4641e-16), ("0.25f", 0.25e-15), ("12.5fF", 12.5e-15),
                                         ("2p", 2e-12), ("1meg", 1e6), (".5", 0.5)])
def test_spice_numbers(text, value):
    assert stage.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("name, says", [
    ("stage_extracted_garbled.spice", "not a SPICE number"),
    ("stage_extracted_renamed.spice", "in_n is not a port"),
    ("stage_extracted_bare_port.spice", "no wiring capacitance on in_n"),
    ("stage_extracted_cut.spice", "no whole subcircuit"),
    ("missing.spice", "cannot read"),
])
def test_wiring_fails_on_a_bad_netlist(name, says):
    with pytest.raises(StageError, match=says):
        stage.wiring_capacitance(os.path.join(CASES, name))


def test_wiring_of_the_schematic_fails():
    with pytest.raises(StageError, match="no extraction"):
        stage.wiring_capacitance(os.path.join(ROOT, "cells", "dline_stage.spice"))


# the deck's log

def test_accepted_estimates_come_from_the_settled_runs():
    with open(os.path.join(CASES, "stage_log_ok.txt")) as handle:
        assert stage.accepted_estimates(handle.read()) == {"high": 2.00147e-10, "low": 5.60213e-10}


def test_accepted_estimates_need_every_point():
    with open(os.path.join(CASES, "stage_log_no_low.txt")) as handle:
        with pytest.raises(StageError, match="no settled run of low"):
            stage.accepted_estimates(handle.read())
    with pytest.raises(StageError, match="accepted twice"):
        stage.accepted_estimates("stage run high: estimate 2E-10 s, done 1\nstage run high: estimate 2E-10 s, done 1\n"
                                 "stage run low: estimate 5E-10 s, done 1\n")


# nodesets

def test_plain_nodesets_work_out_each_supply(tmp_path):
    path = stage.plain_nodesets(os.path.join(CASES, "stage_nodesets_ok.inc"), str(tmp_path / "ring.inc"), 1.2, 3.3)
    with open(path) as handle:
        text = handle.read()
    assert "v(cb_n)=3.142 v(fb_pfd)=2.62e-07 v(fb_pfd_n)=1.2\n" in text
    assert "v(xdl.xs1.xcn0.1)=1.8\n" in text
    assert "{" not in text


@pytest.mark.parametrize("name, says", [("stage_nodesets_garbled.inc", "not a supply less a number"),
                                        ("missing.inc", "cannot read"), ("stage_log_ok.txt", "no nodesets")])
def test_plain_nodesets_fail_on_a_bad_file(tmp_path, name, says):
    with pytest.raises(StageError, match=says):
        stage.plain_nodesets(os.path.join(CASES, name), str(tmp_path / "ring.inc"), 1.2, 3.3)
