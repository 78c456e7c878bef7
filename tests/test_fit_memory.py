import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import fit  # noqa: E402
from foydl.fit import FitError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
HALF = 150e-12
RAMP = 20e-12


def square(edges, count=4000, stop=None):
    """Time and a +-0.3 V wave that starts high and crosses zero at each edge."""
    stop = stop or edges[-1] + 2 * HALF
    time = [stop * index / count for index in range(count + 1)]
    value = []
    for moment in time:
        level = 0.3
        for edge in edges:
            if moment >= edge + RAMP / 2:
                level = -level
            elif moment > edge - RAMP / 2:
                fraction = (moment - edge) / (RAMP / 2)
                level = -level * fraction if fraction > 0 else level * -fraction
                break
        value.append(level)
    return time, value


def ring(alpha, offsets, delay=140e-12):
    """Multiplexer and line waves with an injected rising edge after each run of free half periods."""
    edges, moment = [], 100e-12
    injected = []
    for offset in offsets:
        for half in range(6):
            moment += HALF + (offset if half == 5 else 0.0)
            edges.append(moment)
        injected.append(moment)
    arrivals = []
    for number, edge in enumerate(edges):
        low = edge - edges[number - 1] if number % 2 else HALF
        arrivals.append(edge + delay + alpha * (low - HALF))
    time, mux = square(edges)
    _, line = square(arrivals, stop=time[-1])
    select = [0.3 if any(abs(moment - edge) < 60e-12 for edge in injected) else -0.3 for moment in time]
    return time, mux, line, select


@pytest.mark.parametrize("alpha", [0.25, -0.25, 0.0, 0.5])
def test_known_memory_is_found(alpha):
    points = fit.memory_points(*ring(alpha, [0.0, 10e-12, -10e-12, 5e-12, -5e-12]))
    assert len(points) == 5
    assert sorted(low for low, _ in points)[0] == pytest.approx(140e-12, abs=0.3e-12)
    assert fit.memory_alpha(points) == pytest.approx(alpha, abs=0.01)


def test_only_edges_inside_select_count():
    time, mux, line, select = ring(0.25, [0.0, 10e-12, -10e-12])
    assert len(fit.memory_points(time, mux, line, select)) == 3
    assert len(fit.memory_points(time, mux, line, [0.3] * len(time))) > 3


def test_delay_is_taken_to_the_line_not_back_from_it():
    points = fit.memory_points(*ring(0.25, [0.0, 10e-12, -10e-12]))
    assert all(130e-12 < delay < 150e-12 for _, delay in points)


def test_order_of_points_does_not_matter():
    points = [(140e-12, 137.5e-12), (160e-12, 142.5e-12), (150e-12, 140e-12)]
    assert fit.memory_alpha(points) == pytest.approx(fit.memory_alpha(points[::-1]))
    assert fit.memory_alpha(points) == pytest.approx(0.25)


def test_too_few_or_too_close_points_fail():
    with pytest.raises(FitError, match="need 3"):
        fit.memory_alpha([(140e-12, 137.5e-12), (160e-12, 142.5e-12)])
    with pytest.raises(FitError, match="spread"):
        fit.memory_alpha([(150e-12, 140e-12), (151e-12, 140.2e-12), (152e-12, 140.5e-12)])


def test_case_file_gives_its_slope():
    alpha, points = fit.read_memory(os.path.join(CASES, "memory_ok.txt"))
    assert alpha == pytest.approx(0.25, abs=1e-6)
    assert len(points) == 5


@pytest.mark.parametrize("name, says", [
    ("memory_garbled.txt", "not a number"),
    ("memory_no_select.txt", "need 3"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_memory_tables_fail(name, says):
    with pytest.raises(FitError, match=says):
        fit.read_memory(os.path.join(CASES, name))


def test_memory_deck_sets_the_band_code():
    deck = fit.memory_deck("header.spice", "cells.spice", 1.2, 3.3, 9, 0.6)
    assert "Vband0 band0 0 1.2" in deck and "Vband1 band1 0 0" in deck and "Vband3 band3 0 1.2" in deck
    assert "Vctrlsrc vctrl_src 0 0.6000" in deck
    with pytest.raises(FitError, match="band 16"):
        fit.measure_memory("/nonexistent", "header.spice", "cells.spice", 1.2, 3.3, 16, 0.6)


def test_alpha_is_an_optional_parameter(tmp_path):
    params = fit.read_params(os.path.join(CASES, "fit_params_ok.txt"))
    assert params["alpha"] == 0.0
    text = open(os.path.join(CASES, "fit_params_ok.txt")).read() + "alpha 0.21\n"
    path = tmp_path / "params.txt"
    path.write_text(text)
    assert fit.read_params(str(path))["alpha"] == pytest.approx(0.21)


def lagged_edges(tau, f_old=3.2e9, f_new=3.25e9, step_at=1.2e-9, stop=20e-9, dt=0.1e-12):
    """Rising edges of a ring whose frequency follows a step at step_at through a first-order lag."""
    edges, phase, moment = [], 0.25, 0.0
    while moment < stop:
        frequency = f_old if moment < step_at else f_new + (f_old - f_new) * math.exp(-(moment - step_at) / tau)
        after = phase + frequency * dt
        if math.floor(after) > math.floor(phase):
            edges.append(moment + (math.floor(after) - phase) / frequency)
        phase, moment = after, moment + dt
    return edges


@pytest.mark.parametrize("tau, f_new", [(1e-9, 3.25e9), (2.2e-9, 3.15e9)])
def test_lag_of_a_first_order_ring(tau, f_new):
    edges = lagged_edges(tau, f_new=f_new)
    deferred = fit.lag_deferred(edges, 1.2e-9, 5e-9, 1.2e-9 + 8 * tau)
    assert deferred == pytest.approx(tau / 5e-9 * (1 - math.exp(-5e-9 / tau)), abs=2e-3)
    assert fit.lag_time(deferred, 5e-9) == pytest.approx(tau, rel=0.02)


def test_lag_time_inverts_the_share():
    for tau in (0.3e-9, 2e-9, 9e-9):
        share = tau / 5e-9 * (1 - math.exp(-5e-9 / tau))
        assert fit.lag_time(share, 5e-9) == pytest.approx(tau, rel=1e-6)
    for share in (0.0, 1.0, -0.1):
        with pytest.raises(fit.FitError):
            fit.lag_time(share, 5e-9)


def test_lag_needs_a_step_and_edges_on_both_sides():
    steady = [0.1e-9 + index * 312.5e-12 for index in range(40)]
    with pytest.raises(fit.FitError):
        fit.lag_deferred(steady, 1.2e-9, 5e-9, 7e-9)
    edges = lagged_edges(1e-9)
    with pytest.raises(fit.FitError):
        fit.lag_deferred(edges[:4], 1.2e-9, 5e-9, 7e-9)
    with pytest.raises(fit.FitError):
        fit.lag_deferred([edge for edge in edges if edge < 5e-9], 1.2e-9, 5e-9, 4e-9)
