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


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_nan.txt", "wave_inf.txt", "wave_text.txt",
                                  "wave_backwards.txt", "wave_repeated_time.txt", "wave_one_row.txt",
                                  "no_such_file.txt"])
def test_read_wrdata_refuses_bad_input(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name), ["v(a)"])


def test_read_wrdata_refuses_a_missing_column():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wave_ok.txt"), ["v(c)"])


RATIO, PERIOD = 16, 312.5e-12


def loop_run(errors, vctrl=None, delay=40e-12, lead=2):
    """Edges of an ideal injected ring whose own N-th edge comes errors[k] early in cycle k.

    Returns the measured reference edges, the injected edges, the output's rising
    and falling edges, the ring's edges at the multiplexer's B input and one vctrl
    sample a cycle. lead cycles with the first error come before the measured ones.
    """
    # the error at a reference edge comes from the ring cycle that ends there
    ring = [errors[0]] * (lead - 1) + list(errors) + [errors[-1]]
    ref = [index * RATIO * PERIOD for index in range(len(ring) + 1)]
    inject, out, falls, fb = [], [], [], []
    for start, error in zip(ref, ring):
        step = PERIOD - error / RATIO
        inject.append(start + 1e-13)
        for k in range(RATIO):
            out.append(start + k * step + delay)
            falls.append(start + k * step + delay + PERIOD / 2)
            fb.append(start + (k + 1) * step)
    if vctrl is None:
        vctrl = [0.55] * len(errors)
    return ref[lead:lead + len(errors) + 1], inject, out, falls, fb, vctrl


def figures_of(errors, **options):
    return measure.loop_figures(*loop_run(errors, **options), RATIO)


@pytest.mark.parametrize("error", [5e-12, -5e-12, 10e-12])
def test_loop_figures_give_the_sign_and_size_of_the_error(error):
    figures = figures_of([error] * 4)
    assert figures["locked"] == 1
    assert figures["counts"] == [RATIO] * 4
    assert figures["injections"] == [1] * 4
    assert abs(figures["spe_ps"] - error * 1e12) < 0.01
    # an early ring edge is a negative e = t_ring - t_ref
    assert all(abs(own + error * 1e12) < 0.01 for own in figures["own_errors_ps"])
    assert abs(figures["dj_pp_ps"] - abs(error) * 1e12) < 0.01
    assert abs(figures["injected_high_ps"] - PERIOD / 2 * 1e12) < 0.01


def test_a_clean_lock_passes_every_check():
    figures = figures_of([3e-12] * 8)
    assert figures["checks"] == dict.fromkeys(figures["checks"], 1)


def test_a_missing_output_edge_fails_the_count():
    ref, inject, out, falls, fb, vctrl = loop_run([3e-12] * 4)
    del out[-20]
    figures = measure.loop_figures(ref, inject, out, falls, fb, vctrl, RATIO)
    assert figures["checks"]["counts"] == 0
    assert figures["locked"] == 0


def test_a_skipped_injection_fails_the_injection_check():
    ref, inject, out, falls, fb, vctrl = loop_run([3e-12] * 4)
    inject.remove(inject[-2])
    figures = measure.loop_figures(ref, inject, out, falls, fb, vctrl, RATIO)
    assert figures["injections"] == [1, 1, 0, 1]
    assert figures["checks"]["injections"] == 0
    assert figures["locked"] == 0


def test_an_error_that_swings_fails_alone():
    # halves agree and the mean is 4.75 ps, but two cycles sit 2.25 ps from it
    figures = figures_of([2.5e-12, 7e-12, 2.5e-12, 7e-12])
    assert figures["checks"] == dict(dict.fromkeys(figures["checks"], 1), steady=0)
    assert figures["locked"] == 0


def test_an_error_that_creeps_fails_the_halves_alone():
    figures = figures_of([3.0e-12, 3.4e-12, 3.8e-12, 4.2e-12])
    assert figures["checks"] == dict(dict.fromkeys(figures["checks"], 1), halves=0)
    assert figures["locked"] == 0


def test_an_error_that_creeps_slowly_passes():
    assert figures_of([3.0e-12, 3.2e-12, 3.4e-12, 3.6e-12])["locked"] == 1


@pytest.mark.parametrize("vctrl", [0.39, 0.76])
def test_vctrl_outside_its_window_fails_alone(vctrl):
    figures = figures_of([3e-12] * 4, vctrl=[vctrl] * 4)
    assert figures["checks"] == dict(dict.fromkeys(figures["checks"], 1), vctrl_window=0)


@pytest.mark.parametrize("step, locked", [(0.6e-3, 0), (-0.6e-3, 0), (0.4e-3, 1)])
def test_vctrl_that_moves_fails_alone(step, locked):
    figures = figures_of([3e-12] * 4, vctrl=[0.55 + k * step for k in range(4)])
    assert figures["checks"]["vctrl_still"] == locked
    assert figures["locked"] == locked


def test_a_stalled_fast_ring_is_not_locked():
    # pump held off: the ring's own edge 60 ps ahead of the reference every
    # cycle, the injected cycle stretched by as much, and everything else steady
    figures = figures_of([60e-12] * 8)
    assert figures["counts"] == [RATIO] * 8
    assert abs(figures["spe_ps"] - 60.0) < 0.01
    assert figures["checks"] == dict(dict.fromkeys(figures["checks"], 1), own_edge=0)
    assert figures["locked"] == 0


@pytest.mark.parametrize("error, locked", [(19e-12, 1), (-19e-12, 1), (21e-12, 0), (-21e-12, 0)])
def test_the_own_edge_limit_holds_on_both_sides(error, locked):
    assert figures_of([error] * 4)["locked"] == locked


def test_loop_figures_need_matching_vctrl_samples():
    ref, inject, out, falls, fb, vctrl = loop_run([3e-12] * 4)
    with pytest.raises(MeasureError):
        measure.loop_figures(ref, inject, out, falls, fb, vctrl[:-1], RATIO)


def test_loop_figures_need_two_reference_cycles():
    with pytest.raises(MeasureError):
        measure.loop_figures([0.0, 5e-9], [1e-13], [1e-12, 2e-12], [1.5e-12], [5e-9], [0.55], RATIO)


def test_own_edge_errors_have_the_ring_minus_the_reference():
    errors = measure.own_edge_errors([5e-9, 10e-9], [5e-9 + 7e-12, 10e-9 - 4e-12, 10.3e-9], 150e-12)
    assert abs(errors[0] - 7e-12) < 1e-18
    assert abs(errors[1] + 4e-12) < 1e-18


def test_own_edge_errors_without_a_near_edge_are_nan():
    errors = measure.own_edge_errors([5e-9], [5.2e-9], 150e-12)
    assert math.isnan(errors[0])


def test_gated_keeps_edges_inside_the_windows():
    edges = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert measure.gated(edges, [1.5, 3.5], [2.5, 4.5]) == [2.0, 4.0]
    # a fall before the first rise closes nothing
    assert measure.gated(edges, [2.5], [1.5, 3.5]) == [3.0]
    assert measure.gated(edges, [], [2.5]) == []


def test_sample_interpolates():
    time, value = [0.0, 1.0, 2.0], [0.0, 10.0, 30.0]
    assert measure.sample(time, value, [0.5, 1.5, 2.0, 0.0]) == [5.0, 20.0, 30.0, 0.0]
    with pytest.raises(MeasureError):
        measure.sample(time, value, [2.5])


@pytest.mark.parametrize("transistor, model, expected", [
    ([-20.0, -6.0, -4.0], [-19.0, -4.0, -4.5], 10.0),
    ([-19.0, -4.0, -4.5], [-20.0, -6.0, -4.0], 10.0),
    ([-20.0, -6.0, -4.0], [-20.0, -6.0, -1.0], 15.0),
])
def test_step_difference_takes_the_worst_cycle(transistor, model, expected):
    assert abs(measure.step_difference(transistor, model, 20.0) - expected) < 1e-9
    assert abs(measure.step_difference(transistor, model, -20.0) - expected) < 1e-9


@pytest.mark.parametrize("transistor, model, step", [
    ([-20.0, -6.0], [-20.0], 20.0), ([], [], 20.0), ([-20.0], [-20.0], 0.0), ([math.nan], [-20.0], 20.0)])
def test_step_difference_refuses_bad_input(transistor, model, step):
    with pytest.raises(MeasureError):
        measure.step_difference(transistor, model, step)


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


@pytest.mark.parametrize("order", [(90e-12, 60e-12), (60e-12, 90e-12)])
def test_window_fall_margins_take_the_worst_in_either_order(order):
    ref, fb = [5e-9, 10e-9], [5e-9, 10e-9]
    sel_rises = [ref[0] - 50e-12, ref[1] - 50e-12]
    sel_falls = [ref[0] + order[0], ref[1] + order[1]]
    rise, fall = measure.window_margins(ref, fb, sel_rises, sel_falls, 0.0)
    assert abs(rise - 50e-12) < 1e-15
    assert abs(fall - 60e-12) < 1e-15


def test_window_margins_leave_out_edges_before_since():
    ref, fb = [5e-9, 10e-9, 15e-9], [5e-9, 10e-9, 15e-9]
    sel_rises = [5e-9 - 5e-12, 10e-9 - 40e-12, 15e-9 - 50e-12]
    sel_falls = [5e-9 + 10e-12, 10e-9 + 80e-12, 15e-9 + 70e-12]
    rise, fall = measure.window_margins(ref, fb, sel_rises, sel_falls, 9e-9)
    assert abs(rise - 40e-12) < 1e-15
    assert abs(fall - 70e-12) < 1e-15
    with pytest.raises(MeasureError):
        measure.window_margins(ref, fb, sel_rises, sel_falls, 16e-9)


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


BAD_BAND_TABLES = ["bands_missing_end.csv", "bands_nan.csv", "no_such.csv", "bands_no_swing.csv",
                   "bands_garbled.csv", "bands_working_two.csv", "bands_twice.csv", "bands_no_swing_value.csv"]


@pytest.mark.parametrize("name", BAD_BAND_TABLES + ["bands_short.csv"])
def test_read_bands_refuses_bad_tables(name):
    with pytest.raises(MeasureError):
        measure.read_bands(os.path.join(CASES, name))


@pytest.mark.parametrize("name", BAD_BAND_TABLES)
def test_read_band_runs_refuses_bad_tables(name):
    with pytest.raises(MeasureError):
        measure.read_band_runs(os.path.join(CASES, name))


def test_short_runs_keep_their_frequency_and_swing():
    runs = measure.read_band_runs(os.path.join(CASES, "bands_short.csv"))
    assert len(runs) == 6
    assert runs[0] == {"band": 0, "vctrl_v": 0.80, "freq_ghz": 3.9445, "swing_v": 0.293, "working": 0}
    short = measure.short_runs(runs)
    assert [(run["band"], run["vctrl_v"]) for run in short] == [(0, 0.80), (0, 0.35), (1, 0.35), (2, 0.35)]
    assert short[2]["freq_ghz"] == 3.0875 and short[2]["swing_v"] == 0.297
    assert math.isnan(short[3]["freq_ghz"])


def test_a_short_run_gives_no_band_table():
    runs = measure.read_band_runs(os.path.join(CASES, "bands_short.csv"))
    with pytest.raises(MeasureError, match="band 0 at 0.80 V, band 0 at 0.35 V, band 1 at 0.35 V, band 2 at 0.35 V"):
        measure.band_table(runs)
    working = [run for run in runs if run["working"]]
    assert measure.short_runs(working) == []
    assert measure.band_table(working) == {1: {0.80: 3.6699}, 2: {0.80: 3.3675}}


@pytest.mark.parametrize("near, far", [(5, 6), (6, 5)])
def test_the_lock_band_is_the_one_that_holds_the_target_nearest_its_centre(near, far):
    # both hold 3.2 GHz; the near band's centre is 3.15 GHz, the far one's 3.30 GHz
    bands = {near: {0.35: 3.0, 0.80: 3.3}, far: {0.35: 3.1, 0.80: 3.5}, 7: {0.35: 2.7, 0.80: 3.05}}
    for ordered in (bands, dict(reversed(list(bands.items())))):
        figures = measure.band_figures(ordered, 3.2)
        assert figures["lock_band"] == near
        assert abs(figures["lock_vctrl_v"] - (0.35 + 0.45 * 2 / 3)) < 1e-9


def test_no_band_holding_the_target_gives_no_lock_band():
    figures = measure.band_figures({0: {0.35: 2.5, 0.80: 2.9}, 1: {0.35: 2.8, 0.80: 3.1}}, 3.2)
    assert figures["lock_band"] == -1
    assert math.isnan(figures["kt_ps_per_v"])


def stepped(gain, memory, first=-20.0, count=5):
    deviations = [first, -(gain + memory) * first]
    while len(deviations) < count:
        deviations.append((1 - gain - memory) * deviations[-1] + memory * deviations[-2])
    return deviations


@pytest.mark.parametrize("gain, memory", [(0.3, 0.2), (0.15, 0.0), (0.6, 0.1)])
def test_step_gain_recovers_gain_and_memory(gain, memory):
    found = measure.step_gain(stepped(gain, memory))
    assert found == pytest.approx((gain, memory), abs=1e-9)


def test_step_gain_keeps_gain_and_memory_apart():
    # the same first answer, split two ways, must not read alike
    first = measure.step_gain(stepped(0.3, 0.1))
    second = measure.step_gain(stepped(0.1, 0.3))
    assert first[0] == pytest.approx(0.3) and second[0] == pytest.approx(0.1)


def test_step_gain_of_an_opposite_step():
    assert measure.step_gain(stepped(0.25, 0.15, first=20.0)) == pytest.approx((0.25, 0.15))


@pytest.mark.parametrize("deviations", [[-20.0, 5.0], [0.0, 1.0, 2.0], [-20.0, math.nan, 1.0, 0.5]])
def test_step_gain_needs_a_whole_step(deviations):
    with pytest.raises(measure.MeasureError):
        measure.step_gain(deviations)


def test_bandwidth_from_gain():
    assert measure.bandwidth_from_gain(0.31, 200e6) == pytest.approx(11.81e6, rel=1e-3)
    assert measure.bandwidth_from_gain(0.62, 200e6) > 2.5 * measure.bandwidth_from_gain(0.31, 200e6)
    for gain in (0.0, 1.0, -0.1):
        with pytest.raises(measure.MeasureError):
            measure.bandwidth_from_gain(gain, 200e6)


def test_bandwidth_from_gain_with_memory():
    # K 0.4 and memory 0.3: roots of z^2 - 0.3 z - 0.3 are 0.7179 and -0.4179
    assert measure.bandwidth_from_gain(0.4, 200e6, 0.3) == pytest.approx(-math.log(0.71789) * 200e6 / (2 * math.pi),
                                                                       rel=1e-4)
    assert measure.bandwidth_from_gain(0.4, 200e6, 0.3) < measure.bandwidth_from_gain(0.4, 200e6)


def test_bandwidth_from_gain_with_a_lag_past_the_memory():
    # K 0.5 and memory -0.2: z^2 - 0.7 z + 0.2 has a complex pair of size sqrt(0.2)
    assert measure.bandwidth_from_gain(0.5, 200e6, -0.2) == pytest.approx(-math.log(math.sqrt(0.2)) * 200e6
                                                                        / (2 * math.pi), rel=1e-9)
    # and memory -0.05: z^2 - 0.55 z + 0.05 has real roots 0.43508 and 0.11492
    assert measure.bandwidth_from_gain(0.5, 200e6, -0.05) == pytest.approx(-math.log(0.43508) * 200e6
                                                                         / (2 * math.pi), rel=1e-4)
    for memory in (-1.0, 1.0):
        with pytest.raises(measure.MeasureError):
            measure.bandwidth_from_gain(0.5, 200e6, memory)


def test_cycle_excursions_in_each_cycle():
    time = [index * 0.1e-9 for index in range(101)]
    value = [0.5 + (2e-3 if 12 <= index <= 14 else 0.0) + (-5e-3 if index == 73 else 0.0) for index in range(101)]
    found = measure.cycle_excursions(time, value, [0.0, 5e-9, 10e-9])
    assert found == pytest.approx([2e-3, 5e-3])


def test_cycle_excursions_outside_the_wave_fail():
    time = [0.0, 1e-9, 2e-9]
    with pytest.raises(measure.MeasureError):
        measure.cycle_excursions(time, [0.0, 0.1, 0.2], [0.5e-9, 3e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_excursions(time, [0.0, 0.1, 0.2], [0.5e-9])


@pytest.mark.parametrize("rate", [0.12e6, -0.3e6])
def test_slope_between_events(rate):
    time = [index * 0.1e-9 for index in range(200)]
    # a fast dip at each event, then a steady drift
    value = [0.5 + rate * (moment % 5e-9) - (4e-3 if moment % 5e-9 < 0.7e-9 else 0.0) for moment in time]
    slopes = measure.slope_between(time, value, [0.0, 5e-9], 2.5e-9, 4.8e-9)
    assert slopes == pytest.approx([rate, rate], rel=1e-6)


def test_slope_between_events_needs_samples():
    time = [index * 1e-9 for index in range(6)]
    with pytest.raises(measure.MeasureError):
        measure.slope_between(time, [0.0] * 6, [3e-9], 2.5e-9, 4.8e-9)
    with pytest.raises(measure.MeasureError):
        measure.slope_between(time, [0.0] * 6, [0.0], 3e-9, 2e-9)


def test_bandwidth_with_memory_follows_the_slower_mode():
    plain = measure.bandwidth_from_gain(0.40, 200e6)
    slowed = measure.bandwidth_from_gain(0.40, 200e6, 0.38)
    assert plain == pytest.approx(16.26e6, rel=1e-3)
    assert slowed == pytest.approx(9.76e6, rel=2e-3)
    # the slower mode decays at the larger root of z^2 - (1 - K - alpha) z - alpha
    root = math.exp(-2 * math.pi * slowed / 200e6)
    assert root * root - (1 - 0.40 - 0.38) * root - 0.38 == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_from_gain(0.4, 200e6, 1.2)


def settling(gain, memory, balance, step, step_index, first=30.0, second=-10.0, count=10):
    a, b = 1 - gain - memory, memory
    errors = [first, second]
    for k in range(1, count - 1):
        driven = step * ((k == step_index) - (k + 1 == step_index))
        errors.append(a * errors[k] + b * errors[k - 1] + gain * balance + driven)
    return errors


@pytest.mark.parametrize("gain, memory, balance, step, step_index", [
    (0.35, 0.4, 5.0, 20.0, 5), (0.15, 0.0, -8.0, 20.0, 4), (0.6, 0.1, 0.0, -20.0, 6)])
def test_sequence_gain_recovers_a_start_that_has_not_settled(gain, memory, balance, step, step_index):
    errors = settling(gain, memory, balance, step, step_index)
    assert measure.sequence_gain(errors, step_index, step) == pytest.approx((gain, memory, balance), abs=1e-9)


def test_sequence_gain_reads_the_step_with_its_sign():
    # the same run read with the step the other way must not give the same loop
    errors = settling(0.35, 0.4, 5.0, 20.0, 5)
    assert measure.sequence_gain(errors, 5, -20.0) != pytest.approx((0.35, 0.4, 5.0), abs=0.05)


def test_step_deviations_take_off_the_start():
    errors = settling(0.35, 0.4, 5.0, 20.0, 5)
    expected = stepped(0.35, 0.4, first=-20.0, count=5)
    assert measure.step_deviations(errors, 5, 0.35, 0.4, 5.0) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("errors, step_index, step", [
    ([1.0, 2.0, 3.0, 4.0, 5.0], 2, 20.0),
    ([30.0, -10.0, 11.0, 0.5, 6.0, -16.0, 20.0, 0.2], 1, 20.0),
    ([30.0, -10.0, 11.0, 0.5, 6.0, -16.0, 20.0, 0.2], 7, 20.0),
    ([30.0, -10.0, 11.0, 0.5, 6.0, -16.0, 20.0, 0.2], 4, 0.0),
    ([30.0, -10.0, math.nan, 0.5, 6.0, -16.0, 20.0, 0.2], 4, 20.0),
    ([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 4, 20.0)])
def test_sequence_gain_refuses_what_cannot_be_fitted(errors, step_index, step):
    with pytest.raises(measure.MeasureError):
        measure.sequence_gain(errors, step_index, step)


def test_step_deviations_need_two_errors_before_the_step():
    with pytest.raises(measure.MeasureError):
        measure.step_deviations([1.0, 2.0, 3.0], 1, 0.3, 0.1, 0.0)


def warm(t, settled, tau):
    return settled * (1 - math.exp(-t / tau))


def test_thermal_network_from_a_first_order_rise():
    rise = warm(3e-9, 11.3, 11.3e-9)
    rth, tau = measure.thermal_network(11.3, rise, 3e-9, 1e-3)
    assert rth == pytest.approx(11.3e3, rel=1e-9)
    assert tau == pytest.approx(11.3e-9, rel=1e-9)
    for settled, early, power in ((11.3, 11.3, 1e-3), (11.3, 12.0, 1e-3), (11.3, 0.0, 1e-3), (11.3, rise, 0.0)):
        with pytest.raises(measure.MeasureError):
            measure.thermal_network(settled, early, 3e-9, power)


@pytest.mark.parametrize("start, settled", [(0.0, 9.0), (14.0, 9.0)])
def test_thermal_deficit_of_a_warming_or_cooling_node(start, settled):
    # a node relaxing from start to settled with tau 11.3 ns, over the window 3.5 to 8.5 ns
    tau, first_time, last_time = 11.3e-9, 3.5e-9, 8.5e-9
    level = lambda t: settled + (start - settled) * math.exp(-t / tau)
    mean = settled + (start - settled) * tau * (math.exp(-first_time / tau) - math.exp(-last_time / tau)) / 5e-9
    deficit = measure.thermal_deficit(level(first_time), level(last_time), mean, 5e-9, tau)
    assert deficit == pytest.approx(settled - level(last_time), rel=1e-9)
    assert (deficit > 0) == (start < settled)
    with pytest.raises(measure.MeasureError):
        measure.thermal_deficit(level(first_time), level(last_time), mean, 0.0, tau)


def test_thermal_kick_lands_on_the_settled_temperature():
    # the deficit after a kick of power p over length: d e^(-L/tau) - p Rth (1 - e^(-L/tau))
    rth, tau, length, deficit = 11.3e3, 11.3e-9, 0.3e-9, 6.0
    power = measure.thermal_kick(deficit, rth, tau, length)
    decay = math.exp(-length / tau)
    assert deficit * decay - power * rth * (1 - decay) == pytest.approx(0.0, abs=1e-12)
    assert power == pytest.approx(deficit * tau / (rth * length), rel=0.02)
    assert measure.thermal_kick(-deficit, rth, tau, length) == pytest.approx(-power)
    with pytest.raises(measure.MeasureError):
        measure.thermal_kick(deficit, rth, tau, 0.0)
