import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import fit  # noqa: E402
from foydl.fit import FitError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def known_params():
    return {
        "corner": "tt",
        "ring": {band: [(0.35, 300e-12 + band * 20e-12), (0.80, 260e-12 + band * 20e-12)] for band in fit.BANDS},
        "icp": {code: 50e-6 + code * 20e-6 for code in fit.ICP_CODES},
        "cap_f": 0.45e-12, "leak_a": 2e-10, "preset_lo_v": 0.35, "preset_hi_v": 0.807,
        "offset_s": -12e-12, "trim_step_s": 1.5e-12, "overlap_s": 0.52e-9,
    }


# parameter file

def test_written_parameters_read_back(tmp_path):
    path = fit.write_params(str(tmp_path / "params.txt"), known_params(), notes=["made up"])
    params = fit.read_params(path)
    assert params["corner"] == "tt"
    assert params["ring"][15] == [(0.35, pytest.approx(600e-12)), (0.80, pytest.approx(560e-12))]
    assert params["icp"][7] == pytest.approx(190e-6)
    assert params["offset_s"] == pytest.approx(-12e-12)
    assert params["leak_a"] == pytest.approx(2e-10)
    assert params["sel_early_s"] == pytest.approx(55e-12)


def test_case_file_reads_with_defaults():
    params = fit.read_params(os.path.join(CASES, "fit_params_ok.txt"))
    assert params["corner"] == "slow"
    assert params["ring"][0] == [(0.35, pytest.approx(300e-12)), (0.80, pytest.approx(260e-12))]
    assert params["icp"][2] == pytest.approx(78.125e-6)
    assert params["leak_a"] == 0.0
    assert params["sel_late_s"] == pytest.approx(100e-12)


@pytest.mark.parametrize("name, says", [
    ("fit_params_garbled.txt", "not a number"),
    ("fit_params_no_trim_step.txt", "trim_step_s"),
    ("fit_params_one_point.txt", "ring 7"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_parameter_files_fail(name, says):
    with pytest.raises(FitError, match=says):
        fit.read_params(os.path.join(CASES, name))


def test_unknown_key_and_repeated_key_fail(tmp_path):
    text = open(os.path.join(CASES, "fit_params_ok.txt")).read()
    for extra, says in (("gain 3\n", "unknown key"), ("cap_f 1e-12\n", "once"), ("icp 8 1e-4\n", "code 8")):
        path = tmp_path / "params.txt"
        path.write_text(text + extra)
        with pytest.raises(FitError, match=says):
            fit.read_params(str(path))


# ring period

def ring_wave(period, first, stop, step=0.5e-12):
    """A sine whose first rising crossing comes at first, then every period."""
    time = [index * step for index in range(int(stop / step))]
    value = []
    for moment in time:
        if moment < first:
            value.append(-1.0)
        else:
            value.append(math.sin(2 * math.pi * (moment - first) / period - 1e-9))
    return time, value


def test_ring_period_leaves_out_the_start_up_edge():
    # start-up: a short kick to 20 ps, then the ring runs at 312.5 ps from 130 ps
    time, value = ring_wave(312.5e-12, 130e-12, 2e-9)
    kicked = [1.0 if 20e-12 <= moment < 60e-12 else level for moment, level in zip(time, value)]
    assert fit.ring_period(time, kicked) == pytest.approx(312.5e-12, abs=0.05e-12)


def test_ring_period_needs_enough_edges():
    time, value = ring_wave(312.5e-12, 50e-12, 0.9e-9)
    with pytest.raises(FitError, match="ring edges"):
        fit.ring_period(time, value)


def test_ring_table_rejects_a_period_that_rises_with_vctrl(tmp_path):
    for point, period in zip(("0.80", "0.35"), (400e-12, 380e-12)):
        time, value = ring_wave(period, 30e-12, 3e-9, step=2e-12)
        with open(tmp_path / f"ring_0_{point}.txt", "w") as handle:
            handle.write("time fbd\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, value)))
    with pytest.raises(FitError, match="band 0"):
        fit.read_ring(str(tmp_path), bands=(0,), points=("0.80", "0.35"))


def test_ring_table_sorts_by_vctrl(tmp_path):
    for point, period in zip(("0.80", "0.35"), (280e-12, 320e-12)):
        time, value = ring_wave(period, 30e-12, 3e-9, step=1e-12)
        with open(tmp_path / f"ring_3_{point}.txt", "w") as handle:
            handle.write("time fbd\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, value)))
    table = fit.read_ring(str(tmp_path), bands=(3,), points=("0.80", "0.35"))
    assert [v for v, _ in table[3]] == [0.35, 0.80]
    assert table[3][0][1] == pytest.approx(320e-12, abs=0.1e-12)
    assert table[3][1][1] == pytest.approx(280e-12, abs=0.1e-12)


# charge and current

def pulse_current(moments_and_charges, steady=0.0, stop=20e-9, step=2e-12, width=400e-12):
    """Rectangular current pulses of the given charge 0.5 ns after each moment, on a steady current."""
    time = [index * step for index in range(int(stop / step) + 1)]
    current = [steady] * len(time)
    for moment, charge in moments_and_charges:
        start = moment + 0.5e-9
        for index, value in enumerate(time):
            if start <= value < start + width:
                current[index] += charge / width
    return time, current


def test_event_charge_of_a_known_pulse_without_the_steady_current():
    time, current = pulse_current([(5e-9, 2e-15)], steady=1e-6)
    assert fit.event_charge(time, current, 5e-9) == pytest.approx(2e-15, rel=0.02)


def test_integral_interpolates_inside_a_step():
    time, current = [0.0, 1e-9, 2e-9], [0.0, 1e-6, 1e-6]
    assert fit.integrate(time, current, 0.5e-9, 1.5e-9) == pytest.approx(0.875e-15)
    with pytest.raises(FitError, match="outside"):
        fit.integrate(time, current, 1e-9, 3e-9)


def test_balance_gives_current_and_offset_with_their_signs():
    # Q = I (e - b) with I = 100 uA and b = +5 ps
    current, offset = fit.balance(100e-6 * (-25e-12), 100e-6 * 15e-12)
    assert current == pytest.approx(100e-6)
    assert offset == pytest.approx(5e-12)
    current, offset = fit.balance(100e-6 * (-15e-12), 100e-6 * 25e-12)
    assert offset == pytest.approx(-5e-12)


def test_balance_rejects_a_pump_of_the_wrong_sign():
    with pytest.raises(FitError, match="does not push vctrl up"):
        fit.balance(2e-15, -2e-15)


def test_pump_fit_recovers_currents_offset_and_trim_step():
    def static(icp):
        return 60e-6 * 1.25 ** icp

    def charge(error, icp, trim):
        balance = -10e-12 + 1.5e-12 * (trim - fit.NO_TRIM)
        return 0.8 * static(icp) * (error - balance)

    runs = {}
    for icp, trim in fit.PUMP_RUNS:
        pulses = [(moment, charge(error, icp, trim)) for moment, error in fit.EVENTS]
        runs[(icp, trim)] = pulse_current(pulses, steady=0.3e-6, stop=fit.EVENTS[-1][0] + 3e-9)
    currents = {code: static(code) for code in fit.ICP_CODES}
    result = fit.fit_pump(runs, currents)
    assert result["gain"] == pytest.approx(0.8, rel=0.02)
    assert result["icp"][0] == pytest.approx(48e-6, rel=0.02)
    assert result["icp"][7] == pytest.approx(48e-6 * 1.25 ** 7, rel=0.02)
    assert result["check"][0] == pytest.approx(48e-6 * 1.25 ** fit.CHECK_ICP, rel=0.02)
    assert result["offset_s"] == pytest.approx(-10e-12, abs=0.3e-12)
    assert result["trim_step_s"] == pytest.approx(1.5e-12, rel=0.03)

    del currents[5]
    with pytest.raises(FitError, match="static pump current"):
        fit.fit_pump(runs, currents)
    del runs[(fit.FIT_ICP, fit.NO_TRIM + fit.TRIM_STEPS)]
    with pytest.raises(FitError, match="no pump run"):
        fit.fit_pump(runs, currents)


def test_pump_fit_reads_only_the_measured_events():
    # an unsettled first event with 1.3 fC too much, as the pump deck showed before
    runs = {}
    for key in fit.PUMP_RUNS:
        pulses = [(moment, 100e-6 * error) for moment, error in fit.EVENTS]
        pulses[0] = (pulses[0][0], pulses[0][1] + 1.3e-15)
        runs[key] = pulse_current(pulses, stop=fit.EVENTS[-1][0] + 3e-9)
    result = fit.fit_pump(runs, {code: 125e-6 for code in fit.ICP_CODES})
    assert result["offset_s"] == pytest.approx(0.0, abs=0.1e-12)
    assert result["gain"] == pytest.approx(0.8, rel=0.02)
    assert result["charges"][(fit.FIT_ICP, fit.NO_TRIM)] == [pytest.approx(-2e-15, rel=0.02),
                                                             pytest.approx(2e-15, rel=0.02)]


def test_overlap_is_the_shorter_pulse():
    step = 2e-12
    time = [index * step for index in range(3000)]
    up = [1.2 if 1.3e-9 <= t < 1.3e-9 + 540e-12 else 0.0 for t in time]
    down = [1.2 if 1.32e-9 <= t < 1.32e-9 + 520e-12 else 0.0 for t in time]
    assert fit.pulse_overlap(time, up, down, 1e-9, 0.6) == pytest.approx(520e-12, abs=3e-12)
    assert fit.pulse_overlap(time, down, up, 1e-9, 0.6) == pytest.approx(520e-12, abs=3e-12)
    with pytest.raises(FitError, match="no whole down pulse"):
        fit.pulse_overlap(time, up, [0.0] * len(time), 1e-9, 0.6)


# deck sources

def test_cml_pair_levels_and_edge_order():
    lines = fit.cml_pair("ref", [(2e-9, True), (4.5e-9, False)], 3.3)
    assert lines[0].startswith("Vref_p ref_src_p 0 pwl(")
    assert "2.012500e-09 3.3" in lines[0] and "2.012500e-09 3" in lines[1]
    with pytest.raises(FitError, match="two rising"):
        fit.cml_pair("fb", [(1e-9, True), (2e-9, True)], 3.3)


def test_pump_runs_set_each_code_bit():
    runs = fit.pump_runs(1.2).splitlines()
    first = runs[:runs.index(next(line for line in runs if line.startswith("tran")))]
    assert "alter vicp0 dc = 1.2" in first and "alter vicp1 dc = 1.2" in first and "alter vicp2 dc = 0" in first
    assert "alter vtrim6 dc = 1.2" in first and "alter vtrim5 dc = 0" in first
    middle = runs[12:24]
    assert "alter vtrim5 dc = 1.2" in middle and "alter vtrim6 dc = 1.2" in middle
    assert runs[-1] == f"wrdata pump_{fit.CHECK_ICP}_64.txt i(vhold) v(up) v(dn)"
    assert "alter vicp2 dc = 1.2" in runs[-12:]


def test_static_runs_print_up_and_down_for_each_code():
    lines = fit.static_runs(1.2).splitlines()
    assert sum(line == "op" for line in lines) == 16
    assert 'echo "filter icp_dn 7 $&current"' in lines
    assert lines.index("let current = -i(vstatic)") > lines.index("let current = i(vstatic)")


def test_filter_log_needs_every_figure():
    log = "filter leak_a 1e-10\nfilter preset_lo_v 0.35\nfilter preset_hi_v 0.8\nfilter cap_f 4.6e-13\n"
    log += "".join(f"filter icp_up {code} {(code + 1) * 1.1e-5}\nfilter icp_dn {code} {(code + 1) * 0.9e-5}\n"
                   for code in fit.ICP_CODES)
    found = fit.read_filter_log(log)
    assert found["cap_f"] == pytest.approx(4.6e-13)
    assert found["static"][3] == pytest.approx(40e-6)
    with pytest.raises(FitError, match="icp_dn 2"):
        fit.read_filter_log(log.replace("filter icp_dn 2", "filter icp_dn x"))
    with pytest.raises(FitError, match="not positive"):
        fit.read_filter_log(log.replace("filter icp_up 4 ", "filter icp_up 4 -"))
    with pytest.raises(FitError, match="cap_f"):
        fit.read_filter_log(log.replace("filter cap_f 4.6e-13\n", ""))
    with pytest.raises(FitError, match="not a number"):
        fit.read_filter_log(log.replace("0.35", "nan?"))


def test_measure_and_fit_outside_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(FitError, match="not set"):
        fit.measure_and_fit(str(tmp_path), "tt")


ITAIL = [(0.30 + 0.05 * index, 140e-6 + 7e-6 * index) for index in range(12)]


@pytest.mark.parametrize("order", [1, -1])
def test_ring_law_recovers_delay_and_charge(order):
    points = [(vctrl, 80e-12 + 38e-15 / fit.current_at(ITAIL, vctrl)) for vctrl in (0.35, 0.575, 0.80)][::order]
    delay, charge, worst = fit.ring_law(points, ITAIL)
    assert delay == pytest.approx(80e-12, rel=1e-6)
    assert charge == pytest.approx(38e-15, rel=1e-6)
    assert worst < 1e-18


def test_ring_law_reports_the_worst_residual():
    points = [(vctrl, 80e-12 + 38e-15 / fit.current_at(ITAIL, vctrl)) for vctrl in (0.35, 0.575, 0.80)]
    points[1] = (points[1][0], points[1][1] + 1.5e-12)
    _, _, worst = fit.ring_law(points, ITAIL)
    assert 0.5e-12 < worst < 1.5e-12


def test_ring_law_fails_on_too_few_or_rising_points():
    with pytest.raises(fit.FitError):
        fit.ring_law([(0.35, 330e-12), (0.80, 290e-12)], ITAIL)
    with pytest.raises(fit.FitError):
        fit.ring_law([(0.35, 290e-12), (0.575, 310e-12), (0.80, 330e-12)], ITAIL)


def test_tail_current_outside_its_sweep_fails():
    assert fit.current_at(ITAIL, 0.325) == pytest.approx(143.5e-6)
    with pytest.raises(fit.FitError):
        fit.current_at(ITAIL, 0.9)


def test_law_points_fall_with_vctrl():
    points = fit.law_points(80e-12, 38e-15, ITAIL)
    assert len(points) == 12
    assert points[0][1] == pytest.approx(80e-12 + 38e-15 / 140e-6)
    assert all(later[1] < earlier[1] for earlier, later in zip(points, points[1:]))
