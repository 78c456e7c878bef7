import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import measure  # noqa: E402
from foydl.measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(freq, phase=0.0, stop=2e-9, step=1e-12):
    time = [index * step for index in range(int(stop / step))]
    return time, [math.sin(2 * math.pi * freq * t + phase) for t in time]


def test_crossings_give_the_period_of_a_known_sine():
    time, value = sine(3.2e9)
    rises = measure.crossings(time, value, 0.0, rising=True)
    assert all(abs(p - 312.5e-12) < 0.01e-12 for p in measure.periods(rises))
    assert abs(rises[0] - 312.5e-12) < 0.01e-12


def test_falling_edges_are_half_a_period_from_rising_edges():
    time, value = sine(3.2e9)
    rises = measure.crossings(time, value, 0.0, rising=True)
    falls = measure.crossings(time, value, 0.0, rising=False)
    assert abs(falls[0] - 156.25e-12) < 0.01e-12
    assert abs(rises[0] - falls[0] - 156.25e-12) < 0.01e-12


def test_read_wrdata_reads_named_columns():
    time, columns = measure.read_wrdata(os.path.join(CASES, "wave_ok.txt"), ["v(b)"])
    assert time == [0.0, 1e-12, 2e-12, 3e-12]
    assert columns["v(b)"] == [1.0, 0.5, 0.0, 0.5]


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_nan.txt", "no_such_file.txt"])
def test_read_wrdata_refuses_bad_input(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name), ["v(a)"])


def test_read_wrdata_refuses_a_missing_column():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wave_ok.txt"), ["v(c)"])


def locked_edges(ratio, period, error, cycles=10, delay=40e-12):
    """Reference edges and output edges of an ideal injected ring with a given error."""
    ref = [index * ratio * period for index in range(cycles + 1)]
    inject, out, falls = [], [], []
    for start in ref[:-1]:
        for k in range(ratio):
            # the ring's own edges are early by error / ratio in every free cycle,
            # so the injected cycle is error longer than the others on average
            edge = start + k * (period - error / ratio) + delay
            out.append(edge)
            falls.append(edge + period / 2)
        inject.append(start + 1e-13)
    return ref, inject, out, falls


@pytest.mark.parametrize("error", [5e-12, -5e-12, 10e-12])
def test_loop_figures_give_the_sign_and_size_of_the_error(error):
    ratio, period = 16, 312.5e-12
    ref, inject, out, falls = locked_edges(ratio, period, error)
    figures = measure.loop_figures(ref, inject, out, falls, ratio)
    assert figures["locked"] == 1
    assert figures["counts"] == [ratio] * 8
    assert abs(figures["spe_ps"] - error * 1e12) < 0.01
    assert abs(figures["dj_pp_ps"] - abs(error) * 1e12) < 0.01
    assert abs(figures["injected_high_ps"] - period / 2 * 1e12) < 0.01


def test_loop_figures_see_a_missing_edge():
    ratio, period = 16, 312.5e-12
    ref, inject, out, falls = locked_edges(ratio, period, 0.0)
    del out[-20]
    assert measure.loop_figures(ref, inject, out, falls, ratio)["locked"] == 0


def test_loop_figures_see_a_wandering_error():
    ratio, period = 16, 312.5e-12
    ref, inject, out, falls = locked_edges(ratio, period, 0.0)
    shifted = [edge + (5e-12 if edge > ref[-3] else 0.0) for edge in out]
    assert measure.loop_figures(ref, inject, shifted, falls, ratio)["locked"] == 0


def test_loop_figures_need_enough_reference_cycles():
    with pytest.raises(MeasureError):
        measure.loop_figures([0.0, 5e-9], [1e-13], [1e-12, 2e-12], [1.5e-12], 16)


@pytest.mark.parametrize("order", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_window_margins_take_the_worst_in_either_order(order):
    ref = [5e-9, 10e-9]
    fb = [5e-9 - 5e-12, 10e-9 + 5e-12]
    first, second = order
    sel_rises = [fb[0] - first, ref[1] - second]
    sel_falls = [ref[0] + first + 100e-12, fb[1] + second + 50e-12]
    rise, fall = measure.window_margins(ref, fb, sel_rises, sel_falls, 0.0)
    assert abs(rise - 20e-12) < 1e-15
    assert abs(fall - min(first + 100e-12, second + 50e-12)) < 1e-15


def test_mean_power_of_a_known_current():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    three = [-2e-3] * 4
    one = [-1e-3, -1e-3, -3e-3, -3e-3]
    power = measure.mean_power(time, [three, one], [3.3, 1.2], 0.0, 2e-9)
    assert abs(power - (6.6e-3 + 1.2e-3 * 1.5)) < 1e-9


def test_mean_power_refuses_an_empty_window():
    with pytest.raises(MeasureError):
        measure.mean_power([0.0, 1.0], [[0.0, 0.0]], [1.2], 1.0, 1.0)


def test_band_figures_of_known_bands():
    bands = measure.read_bands(os.path.join(CASES, "bands_ok.csv"))
    figures = measure.band_figures(bands, 3.2)
    assert figures["band_low_ghz"] == 2.5
    assert figures["band_high_ghz"] == 3.4
    # band 1 to band 0: (3.15 - 3.00) / 3.00, band 2 to band 1: (2.90 - 2.80) / 2.80
    assert abs(figures["band_overlap_pct"] - 100 * 0.10 / 2.80) < 1e-9
    assert figures["lock_band"] == 0
    # period falls from 333.3 ps to 294.1 ps over 0.45 V
    assert abs(figures["kt_ps_per_v"] - (1e3 / 3.4 - 1e3 / 3.0) / 0.45) < 1e-9
    assert figures["kt_ps_per_v"] < 0
    assert abs(figures["lock_vctrl_v"] - (0.35 + 0.45 * 0.5)) < 1e-9


def test_band_figures_do_not_depend_on_row_order():
    bands = measure.read_bands(os.path.join(CASES, "bands_ok.csv"))
    reversed_bands = dict(reversed(list(bands.items())))
    assert measure.band_figures(bands, 3.2) == measure.band_figures(reversed_bands, 3.2)


@pytest.mark.parametrize("name", ["bands_missing_end.csv", "bands_nan.csv", "no_such.csv"])
def test_read_bands_refuses_bad_tables(name):
    with pytest.raises(MeasureError):
        measure.read_bands(os.path.join(CASES, name))
