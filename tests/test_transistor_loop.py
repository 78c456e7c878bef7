import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import transistor_loop as tl  # noqa: E402


def rises(spec):
    """Start times of the rising ramps of a reference pwl."""
    values = spec[len("pwl("):-1].split()
    points = list(zip(values[::2], values[1::2]))
    return [float(moment) for (moment, level), (_, after) in zip(points, points[1:])
            if level == "0" and after == "{vdd}"]


def test_reference_edges_are_one_period_apart():
    edges = rises(tl.reference(0.5e-9, 20e-9))
    assert edges == pytest.approx([0.5e-9 + k * 5e-9 for k in range(4)], abs=1e-18)


def test_a_reference_step_delays_only_the_later_edges():
    edges = rises(tl.reference(0.5e-9, 30e-9, step_from=3, step=20e-12))
    assert edges[:3] == pytest.approx([0.5e-9, 5.5e-9, 10.5e-9], abs=1e-18)
    assert edges[3:] == pytest.approx([15.52e-9, 20.52e-9, 25.52e-9], abs=1e-18)


def test_levels_hold_or_switch_with_100_ps_edges():
    assert tl.levels(0) == "dc 0"
    assert tl.levels(1) == "dc {vdd}"
    assert tl.levels(1, [(2e-9, 0)]) == "pwl(0 {vdd} 2e-09 {vdd} 2.1e-09 0)"


@pytest.mark.parametrize("points", [[(0.35, 340e-12), (0.80, 290e-12)], [(0.80, 290e-12), (0.35, 340e-12)]])
def test_model_vctrl_interpolates_and_extrapolates(points):
    ring = {4: points}
    assert tl.model_vctrl(ring, 4, 315e-12) == pytest.approx(0.575)
    # 5 ps beyond either end of the table, on the same line
    assert tl.model_vctrl(ring, 4, 345e-12) == pytest.approx(0.305)
    assert tl.model_vctrl(ring, 4, 285e-12) == pytest.approx(0.845)


def test_model_vctrl_needs_two_points():
    with pytest.raises(tl.BenchError):
        tl.model_vctrl({4: [(0.35, 340e-12)]}, 4, 315e-12)
    with pytest.raises(tl.BenchError):
        tl.model_vctrl({4: [(0.35, 340e-12), (0.80, 290e-12)]}, 5, 315e-12)


@pytest.mark.parametrize("order", [(1.21, 1.32), (1.32, 1.21)])
def test_ratings_take_the_largest_in_either_order(order):
    hbts = [("xq1", "c1", "e1"), ("xq2", "c2", "0")]
    gates = ["g1", "g2"]
    log = f"vce xq1 {order[0]}\nvce xq2 {order[1]}\ngate g1 {order[1] - 0.1}\ngate g2 {order[0] - 0.1}\n"
    (vce, device), (gate, node) = tl.read_ratings(log, hbts, gates)
    assert vce == 1.32 and device == ("xq1" if order[0] > order[1] else "xq2")
    assert gate == pytest.approx(1.22) and node == ("g1" if order[1] > order[0] else "g2")


def test_ratings_missing_from_the_log_fail():
    with pytest.raises(tl.BenchError):
        tl.read_ratings("vce xq1 1.2\n", [("xq1", "c1", "e1"), ("xq2", "c2", "0")], [])
    with pytest.raises(tl.BenchError):
        tl.read_ratings("vce xq1 1.2\n", [("xq1", "c1", "e1")], ["g1"])


def test_rating_lines_measure_against_ground_or_the_emitter():
    lines = tl.rating_lines([("xq1", "c1", "e1"), ("xq2", "c2", "0")], ["g1"]).splitlines()
    assert "let rating = vecmax(v(c1) - v(e1))" in lines
    assert "let rating = vecmax(v(c2) - 0)" in lines
    assert "let rating = vecmax(v(g1))" in lines


def test_ring_period_uses_whole_reference_cycles():
    period = 312.5e-12
    time = [k * 1e-12 for k in range(12000)]
    table = {"v(xdut.fb_p)": [math.sin(2 * math.pi * t / period) for t in time], "v(xdut.fb_n)": [0.0] * len(time),
             "v(xdut.vctrl)": [0.5] * len(time)}
    found, vctrl = tl.ring_period(time, table, 1e-9, 7e-9, "test")
    assert found == pytest.approx(period, abs=0.01e-12)
    assert vctrl == pytest.approx(0.5)
    # fewer edges than one reference cycle's worth
    with pytest.raises(tl.BenchError):
        tl.ring_period(time, table, 1e-9, 3e-9, "test")


def test_a_kick_carries_the_charge_asked_for():
    spec = tl.kick(20e-9, 2.2e-15)
    values = [float(value) for value in spec[len("pwl("):-1].split()]
    points = list(zip(values[::2], values[1::2]))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    assert area == pytest.approx(2.2e-15)
    assert points[1] == pytest.approx((20e-9, 0.0))
    assert tl.kick(20e-9, 0.0) == "dc 0"
    assert float(tl.kick(20e-9, -2.2e-15).split()[5]) < 0


@pytest.mark.parametrize("step", [7.1e-3, -7.1e-3])
def test_dac_codes_follow_the_measured_step(step):
    # the open-loop run held codes 30 and 34 (or 26) and read vctrl at each
    found = {"codes": (30, 34 if step > 0 else 26), "volts_per_code": abs(step),
             "points": [(312e-12, 0.530), (316e-12, 0.530 + 4 * step)]}
    assert tl.dac_volts(found, 32) == pytest.approx(0.530 + 2 * abs(step))
    assert tl.dac_code(found, 0.530 + 2.4 * abs(step)) == 32
    assert tl.dac_code(found, 0.530 + 2.6 * abs(step)) == 33
    assert tl.dac_code(found, 5.0) == 63
    assert tl.dac_code(found, -5.0) == 0
