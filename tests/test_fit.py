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
        "balance_q": [(0.70, 1.5e-15), (0.40, 3.5e-15), (0.55, 2.5e-15)],
        "cap_f": 0.45e-12, "leak_a": 2e-10, "preset_lo_v": 0.35, "preset_hi_v": 0.807,
        "offset_s": -12e-12, "balance_time_s": 18e-12, "trim_step_s": 1.5e-12, "overlap_s": 0.52e-9,
    }


# parameter file

def test_written_parameters_read_back(tmp_path):
    path = fit.write_params(str(tmp_path / "params.txt"), known_params(), notes=["made up"])
    params = fit.read_params(path)
    assert params["corner"] == "tt"
    assert params["ring"][15] == [(0.35, pytest.approx(600e-12)), (0.80, pytest.approx(560e-12))]
    assert params["icp"][7] == pytest.approx(190e-6)
    assert params["offset_s"] == pytest.approx(-12e-12)
    assert params["balance_q"] == [(0.40, pytest.approx(3.5e-15)), (0.55, pytest.approx(2.5e-15)),
                                   (0.70, pytest.approx(1.5e-15))]
    assert params["balance_time_s"] == pytest.approx(18e-12)
    assert params["leak_a"] == pytest.approx(2e-10)
    assert params["sel_early_s"] == pytest.approx(55e-12)


def test_balance_from_a_parameter_file_follows_vctrl_code_and_trim(tmp_path):
    params = fit.read_params(fit.write_params(str(tmp_path / "params.txt"), known_params()))
    # icp 3 is 110 uA and icp 1 70 uA in known_params
    assert fit.balance_s(params, 0.475, 3, 64) == pytest.approx(-3.0e-15 / 110e-6 - 18e-12)
    assert fit.balance_s(params, 0.30, 1, 64) == pytest.approx(-3.5e-15 / 70e-6 - 18e-12)
    assert fit.balance_s(params, 0.90, 3, 74) == pytest.approx(-1.5e-15 / 110e-6 - 18e-12 + 15e-12)


def test_case_file_reads_with_defaults():
    params = fit.read_params(os.path.join(CASES, "fit_params_ok.txt"))
    assert params["corner"] == "slow"
    assert params["ring"][0] == [(0.35, pytest.approx(300e-12)), (0.80, pytest.approx(260e-12))]
    assert params["icp"][2] == pytest.approx(78.125e-6)
    assert params["leak_a"] == 0.0 and params["balance_time_s"] == 0.0
    assert params["balance_q"][1] == (0.55, pytest.approx(2.5e-15))
    assert params["sel_late_s"] == pytest.approx(100e-12)


@pytest.mark.parametrize("name, says", [
    ("fit_params_garbled.txt", "not a number"),
    ("fit_params_no_trim_step.txt", "trim_step_s"),
    ("fit_params_one_point.txt", "ring 7"),
    ("fit_params_two_balance.txt", "balance_q \\(2 points, need 3\\)"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_parameter_files_fail(name, says):
    with pytest.raises(FitError, match=says):
        fit.read_params(os.path.join(CASES, name))


def test_unknown_key_and_repeated_key_fail(tmp_path):
    text = open(os.path.join(CASES, "fit_params_ok.txt")).read()
    for extra, says in (("gain 3\n", "unknown key"), ("cap_f 1e-12\n", "once"), ("icp 8 1e-4\n", "code 8"),
                        ("balance_q 0.55 1e-15\n", "repeats vctrl"), ("balance_q 0.60\n", "vctrl and charge"),
                        ("balance_q 0.60 nan\n", "nan")):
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

def filter_wave(moments_and_charges, cap=0.7e-12, vset=0.55, start=0.56, stop=20e-9, step=2e-12, width=400e-12):
    """vctrl on a filter of cap, set through SET_OHMS to vset, with rectangular charge pulses 0.5 ns after each moment."""
    time = [index * step for index in range(int(stop / step) + 1)]
    vctrl = [start]
    for moment in time[1:]:
        current = sum(charge / width for event, charge in moments_and_charges if event + 0.5e-9 <= moment < event + 0.5e-9 + width)
        vctrl.append(vctrl[-1] + step * (current - (vctrl[-1] - vset) / fit.SET_OHMS) / cap)
    return time, vctrl


def test_event_charge_of_a_known_pulse_with_what_the_set_resistor_took(monkeypatch):
    monkeypatch.setattr(fit, "SET_OHMS", 0.2e6)
    time, vctrl = filter_wave([(5e-9, 2e-15)], start=0.57)
    assert fit.event_charge(time, vctrl, 5e-9, 0.55, 0.7e-12) == pytest.approx(2e-15, rel=0.02)
    # the resistor takes about 0.02 V / 0.2 Mohm over the 5 ns period, which the step alone misses
    step = fit.sample(time, vctrl, 5e-9 + fit.WINDOW[1]) - fit.sample(time, vctrl, 5e-9 + fit.WINDOW[0])
    assert 0.7e-12 * step == pytest.approx(1.5e-15, abs=0.1e-15)
    with pytest.raises(FitError, match="outside"):
        fit.event_charge(time, vctrl, 17e-9, 0.55, 0.7e-12)


def test_event_charge_scales_with_the_filter_capacitance():
    time, vctrl = filter_wave([(5e-9, 2e-15)], cap=0.5e-12, vset=0.56)
    assert fit.event_charge(time, vctrl, 5e-9, 0.56, 0.5e-12) == pytest.approx(2e-15, rel=0.01)
    assert fit.event_charge(time, vctrl, 5e-9, 0.56, 1.0e-12) == pytest.approx(4e-15, rel=0.01)


def test_sample_interpolates_and_stays_inside_the_run():
    time, value = [0.0, 1e-9, 2e-9], [0.0, 1.0, 3.0]
    assert fit.sample(time, value, 1.5e-9) == pytest.approx(2.0)
    assert fit.sample(time, value, 0.0) == 0.0 and fit.sample(time, value, 2e-9) == 3.0
    with pytest.raises(FitError, match="outside"):
        fit.sample(time, value, 2.1e-9)


def test_integral_interpolates_inside_a_step():
    time, current = [0.0, 1e-9, 2e-9], [0.0, 1e-6, 1e-6]
    assert fit.integrate(time, current, 0.5e-9, 1.5e-9) == pytest.approx(0.875e-15)
    with pytest.raises(FitError, match="outside"):
        fit.integrate(time, current, 1e-9, 3e-9)


def test_line_fit_gives_current_and_charge_at_zero_with_their_signs():
    # Q = I (e - b) with I = 100 uA and b = +5 ps
    errors = [-25e-12, 15e-12, -10e-12, 0.0]
    current, zero = fit.line_fit(errors, [100e-6 * (error - 5e-12) for error in errors])
    assert current == pytest.approx(100e-6)
    assert zero == pytest.approx(-0.5e-15)
    current, zero = fit.line_fit([15e-12, -25e-12], [100e-6 * (error + 5e-12) for error in (15e-12, -25e-12)])
    assert zero == pytest.approx(0.5e-15)


def test_line_fit_rejects_a_pump_of_the_wrong_sign_and_equal_errors():
    with pytest.raises(FitError, match="does not push vctrl up"):
        fit.line_fit([-20e-12, 20e-12], [2e-15, -2e-15])
    with pytest.raises(FitError, match="same error"):
        fit.line_fit([5e-12, 5e-12], [1e-15, 2e-15])
    with pytest.raises(FitError, match="need two"):
        fit.line_fit([5e-12], [1e-15])


def test_interpolation_is_linear_inside_and_flat_outside():
    points = [(0.40, 3e-15), (0.55, 2e-15), (0.70, 4e-15)]
    assert fit.interpolate(points, 0.475) == pytest.approx(2.5e-15)
    assert fit.interpolate(points, 0.65) == pytest.approx(2e-15 + 2e-15 / 3)
    assert fit.interpolate(points, 0.30) == 3e-15 and fit.interpolate(points, 0.90) == 4e-15


def known_run(key, current, balance, cap=0.7e-12, step=2e-12, width=400e-12):
    """vctrl of one run whose events leave current * (error - balance(vctrl at the event)) on the filter."""
    events = fit.events(key)
    time = [index * step for index in range(int(fit.pump_stop(key) / step) + 1)]
    vctrl, charges = [key[2]], {}
    for moment in time[1:]:
        flowing = 0.0
        for event, error in events:
            start = event + 0.5e-9
            if start <= moment < start + width:
                if event not in charges:
                    charges[event] = current * (error - balance(vctrl[-1]))
                flowing += charges[event] / width
        vctrl.append(vctrl[-1] + step * (flowing - (vctrl[-1] - key[2]) / fit.SET_OHMS) / cap)
    return {"time": time, "vctrl": vctrl, "vset": key[2], "events": fit.measured_events(key),
            "errors": [error for _, error in fit.measured_events(key)]}


def known_pump(zero_charges, gain=0.8, step=1.5e-12, delay=0.0):
    """Runs of a pump whose balance is -q(vctrl) / I - delay + step (trim - 64), q linear between its points."""
    static = {code: 60e-6 * 1.25 ** code for code in fit.ICP_CODES}
    runs = {}
    for icp, trim, vctrl in fit.PUMP_RUNS:
        current = gain * static[icp]

        def balance(now, current=current, trim=trim):
            return -fit.interpolate(zero_charges, now) / current - delay + step * (trim - fit.NO_TRIM)

        runs[(icp, trim, vctrl)] = known_run((icp, trim, vctrl), current, balance)
    return runs, static


def test_pump_fit_recovers_currents_balance_charges_and_trim_step():
    zero = [(0.40, 4.0e-15), (0.55, 3.0e-15), (0.70, 1.0e-15)]
    runs, static = known_pump(zero)
    result = fit.fit_pump(runs, static, 0.7e-12)
    assert result["gain"] == pytest.approx(0.8, rel=0.02)
    assert result["icp"][0] == pytest.approx(48e-6, rel=0.02)
    assert result["icp"][7] == pytest.approx(48e-6 * 1.25 ** 7, rel=0.02)
    # vctrl drifts during a run, so each point sits at the mean vctrl of its measured events
    for (vctrl, charge), (set_v, _) in zip(result["balance_q"], zero):
        assert 0 < abs(vctrl - set_v) < 0.03
        assert charge == pytest.approx(fit.interpolate(zero, vctrl), abs=0.1e-15)
    assert result["balance_time_s"] == pytest.approx(0.0, abs=1e-12)
    assert result["trim_step_s"] == pytest.approx(1.5e-12, rel=0.03)
    assert result["offset_s"] == pytest.approx(-fit.interpolate(result["balance_q"], fit.HOLD_V) / result["icp"][fit.FIT_ICP]
                                               - result["balance_time_s"])
    for code in fit.CHECK_ICPS:
        check = result["checks"][code]
        assert check["current"] == pytest.approx(check["scaled"], rel=0.02)
        assert check["balance_s"] == pytest.approx(check["fixed_charge_s"], abs=1e-12)
        assert check["balance_s"] == pytest.approx(check["model_s"], abs=1e-12)
    assert result["checks"][1]["balance_s"] < 2 * result["checks"][7]["balance_s"] < 0

    del static[5]
    with pytest.raises(FitError, match="static pump current"):
        fit.fit_pump(runs, static, 0.7e-12)
    del runs[(fit.FIT_ICP, fit.NO_TRIM, 0.70)]
    with pytest.raises(FitError, match="no pump run"):
        fit.fit_pump(runs, static, 0.7e-12)


def test_pump_fit_separates_the_delay_from_the_charge():
    zero = [(0.40, 3.0e-15), (0.55, 2.0e-15), (0.70, 1.0e-15)]
    for delay in (15e-12, -8e-12):
        result = fit.fit_pump(*known_pump(zero, delay=delay), 0.7e-12)
        assert result["balance_time_s"] == pytest.approx(delay, abs=1e-12)
        for vctrl, charge in result["balance_q"]:
            assert charge == pytest.approx(fit.interpolate(zero, vctrl), abs=0.1e-15)
        for check in result["checks"].values():
            assert check["balance_s"] == pytest.approx(check["model_s"], abs=1e-12)
            assert abs(check["balance_s"] - check["fixed_charge_s"]) > 2e-12


def test_small_errors_read_the_same_current_while_vctrl_drifts():
    zero = [(0.40, 8.0e-15), (0.55, 4.0e-15), (0.70, 0.0)]
    runs, static = known_pump(zero)
    result = fit.fit_pump(runs, static, 0.7e-12)
    for vctrl in fit.BALANCE_V:
        fitted = result["fits"][(fit.FIT_ICP, fit.NO_TRIM, vctrl)]
        assert fitted["pairs"][fit.SMALL_ERROR_S] == pytest.approx(0.8 * static[fit.FIT_ICP], rel=0.05)
        assert fitted["pairs"][fit.ERROR_S] == pytest.approx(0.8 * static[fit.FIT_ICP], rel=0.03)
    # without the correction the pair at +-5 ps reads the drift too
    rough = fit.fit_run(runs[(fit.FIT_ICP, fit.NO_TRIM, 0.55)], 0.7e-12)
    assert rough["pairs"][fit.SMALL_ERROR_S] < 0.9 * 0.8 * static[fit.FIT_ICP]
    assert fit.drift_slope(result["balance_q"], 0.3) == fit.drift_slope(result["balance_q"], 0.45)


def test_trim_step_leaves_out_the_drift_of_its_own_run():
    # a strong vctrl dependence and a trim run that drifts the other way
    zero = [(0.40, 8.0e-15), (0.55, 4.0e-15), (0.70, 0.0)]
    result = fit.fit_pump(*known_pump(zero, step=2.5e-12), 0.7e-12)
    trimmed = result["fits"][(fit.FIT_ICP, fit.NO_TRIM + fit.TRIM_STEPS, fit.GAIN_V)]
    assert abs(trimmed["vctrl"] - result["fits"][(fit.FIT_ICP, fit.NO_TRIM, fit.GAIN_V)]["vctrl"]) > 0.01
    assert result["trim_step_s"] == pytest.approx(2.5e-12, rel=0.03)


def test_pump_fit_reads_the_charge_in_both_orders_of_vctrl():
    rising = [(0.40, 1.0e-15), (0.55, 2.0e-15), (0.70, 4.0e-15)]
    falling = [(0.40, 4.0e-15), (0.55, 2.0e-15), (0.70, 1.0e-15)]
    for zero in (rising, falling):
        result = fit.fit_pump(*known_pump(zero), 0.7e-12)
        assert [charge for _, charge in result["balance_q"]] == [
            pytest.approx(fit.interpolate(zero, vctrl), abs=0.1e-15) for vctrl, _ in result["balance_q"]]
        assert [vctrl for vctrl, _ in result["balance_q"]] == sorted(vctrl for vctrl, _ in result["balance_q"])


def test_pump_fit_reads_only_the_measured_events():
    # an unsettled first event with 1.3 fC too much, as the pump deck showed before
    static = {code: 100e-6 * 1.25 ** code for code in fit.ICP_CODES}
    runs = {}
    for key in fit.PUMP_RUNS:
        pulses = [(moment, 0.8 * static[key[0]] * error) for moment, error in fit.events(key)]
        pulses[0] = (pulses[0][0], pulses[0][1] + 1.3e-15)
        time, wave = filter_wave(pulses, vset=key[2], start=key[2], stop=fit.pump_stop(key))
        runs[key] = {"time": time, "vctrl": wave, "vset": key[2], "events": fit.measured_events(key),
                     "errors": [error for _, error in fit.measured_events(key)]}
    result = fit.fit_pump(runs, static, 0.7e-12)
    assert result["offset_s"] == pytest.approx(0.0, abs=0.1e-12)
    assert result["gain"] == pytest.approx(0.8, rel=0.02)
    assert result["fits"][(fit.FIT_ICP, fit.NO_TRIM, fit.GAIN_V)]["charges"] == [
        pytest.approx(0.8 * static[fit.FIT_ICP] * error, abs=0.02e-15) for error in fit.MEASURED_ERRORS]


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
    assert "2.012500000e-09 3.3" in lines[0] and "2.012500000e-09 3" in lines[1]
    led = fit.cml_pair("fb", [(2e-9, True)], 3.3, lead=30e-12)
    assert "1.982500000e-09 3.3" in led[0] and "1.957500000e-09 3" in led[0]
    with pytest.raises(FitError, match="two rising"):
        fit.cml_pair("fb", [(1e-9, True), (2e-9, True)], 3.3)


def test_pump_runs_set_each_code_bit_and_vctrl():
    runs = fit.pump_runs(1.2).splitlines()
    first = runs[:runs.index(next(line for line in runs if line.startswith("tran")))]
    assert "alter vicp0 dc = 1.2" in first and "alter vicp1 dc = 1.2" in first and "alter vicp2 dc = 0" in first
    assert "alter vtrim6 dc = 1.2" in first and "alter vtrim5 dc = 0" in first and "alter vset dc = 0.4" in first
    last = runs[len(runs) - runs[::-1].index("destroy all"):]
    assert "alter vicp0 dc = 1.2" in last and "alter vicp1 dc = 1.2" in last and "alter vicp2 dc = 1.2" in last
    assert last[-1] == "wrdata pump_7_64_0.55.txt v(vctrl) v(up) v(dn) ref_cml fb_cml"
    trims = [line for line in runs if line.startswith("alter vtrim5")]
    assert trims.count("alter vtrim5 dc = 1.2") == 1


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


@pytest.mark.parametrize("order", [1, -1])
def test_ring_law_from_the_window_ends_alone(order):
    points = [(vctrl, 80e-12 + 38e-15 / fit.current_at(ITAIL, vctrl)) for vctrl in (0.35, 0.80)][::order]
    delay, charge, worst = fit.ring_law(points, ITAIL)
    assert delay == pytest.approx(80e-12, rel=1e-6)
    assert charge == pytest.approx(38e-15, rel=1e-6)
    assert worst < 1e-18


def test_ring_law_fails_on_too_few_or_rising_points():
    with pytest.raises(fit.FitError, match="need 2"):
        fit.ring_law([(0.35, 330e-12)], ITAIL)
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.ring_law([(0.35, 290e-12), (0.80, 330e-12)], ITAIL)
    with pytest.raises(fit.FitError):
        fit.ring_law([(0.35, 290e-12), (0.575, 310e-12), (0.80, 330e-12)], ITAIL)


def law_table(centre_error, band=5):
    """A band on the law 80 ps + 38 fC / I_tail at the ends, its centre centre_error off the law."""
    rows = [(vctrl, 80e-12 + 38e-15 / fit.current_at(ITAIL, vctrl)) for vctrl in (0.35, 0.575, 0.80)]
    rows[1] = (0.575, rows[1][1] + centre_error)
    return {band: rows}


@pytest.mark.parametrize("error", [0.3e-12, -0.3e-12])
def test_law_left_out_point_gives_its_residual(error):
    table = law_table(error)
    laws = {band: fit.ring_law(rows, ITAIL) for band, rows in fit.fitted_rows(table, ("0.80", "0.35")).items()}
    assert laws[5][0] == pytest.approx(80e-12, rel=1e-6)
    residuals = fit.check_laws(laws, table, ITAIL, ("0.80", "0.35"))
    assert list(residuals) == [5]
    assert residuals[5][0][0] == 0.575
    # the law runs below a centre that sits above it
    assert residuals[5][0][1] == pytest.approx(-error, abs=1e-16)


@pytest.mark.parametrize("error", [0.6e-12, -0.6e-12])
def test_law_that_misses_its_centre_fails(error):
    table = law_table(error, band=10)
    laws = {band: fit.ring_law(rows, ITAIL) for band, rows in fit.fitted_rows(table, ("0.80", "0.35")).items()}
    with pytest.raises(fit.FitError, match="band 10.*0.575 V"):
        fit.check_laws(laws, table, ITAIL, ("0.80", "0.35"))


def test_law_fitted_to_every_point_leaves_none_out():
    table = law_table(2e-12)
    laws = {band: fit.ring_law(rows, ITAIL) for band, rows in fit.fitted_rows(table, ("0.80", "0.575", "0.35")).items()}
    assert fit.check_laws(laws, table, ITAIL, ("0.80", "0.575", "0.35")) == {}
    assert 1e-12 < laws[5][2] < 2e-12


def test_check_bands_take_the_centre_in_the_points_order():
    assert fit.band_points(0, ("0.80", "0.35"), (0, 15)) == ("0.80", "0.575", "0.35")
    assert fit.band_points(15, ("0.35", "0.80"), (0, 15)) == ("0.35", "0.575", "0.80")
    assert fit.band_points(7, ("0.80", "0.35"), (0, 15)) == ("0.80", "0.35")
    assert fit.band_points(0, ("0.35", "0.575", "0.80"), (0,)) == ("0.35", "0.575", "0.80")


def test_ring_deck_lists_the_centre_on_check_bands_only():
    deck = fit.ring_deck("h.spice", "n.spice", 1.2, bands=(3, 4, 5), checks=(0, 5))
    assert 'set points = ( "0.80" "0.35" )' in deck
    assert 'if $band = 5\n    set points = ( "0.80" "0.575" "0.35" )' in deck
    assert "if $band = 0" not in deck and "if $band = 3" not in deck
    assert "@" not in deck.split(".control")[1]


def test_ring_table_needs_the_centre_of_a_check_band(tmp_path):
    for point, period in zip(("0.80", "0.35"), (280e-12, 320e-12)):
        time, value = ring_wave(period, 30e-12, 3e-9, step=1e-12)
        with open(tmp_path / f"ring_5_{point}.txt", "w") as handle:
            handle.write("time fbd\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, value)))
    assert len(fit.read_ring(str(tmp_path), bands=(5,))[5]) == 2
    with pytest.raises(FitError, match="band 5 at 0.575 V"):
        fit.read_ring(str(tmp_path), bands=(5,), checks=(5,))


def test_tail_current_outside_its_sweep_fails():
    assert fit.current_at(ITAIL, 0.325) == pytest.approx(143.5e-6)
    with pytest.raises(fit.FitError):
        fit.current_at(ITAIL, 0.9)


def test_law_points_fall_with_vctrl():
    points = fit.law_points(80e-12, 38e-15, ITAIL)
    assert len(points) == 12
    assert points[0][1] == pytest.approx(80e-12 + 38e-15 / 140e-6)
    assert all(later[1] < earlier[1] for earlier, later in zip(points, points[1:]))


# operating point of the ring decks

CONVERGED_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\nring probe done\n"


@pytest.mark.parametrize("log, failed", [
    (CONVERGED_LOG, False),
    ("Note: Transient op started\nNote: Transient op finished successfully\nring probe done\n", True),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nring probe done\n", True),
    ("Note: Starting source stepping\nNote: Source stepping completed\nring probe done\n", True),
])
def test_probe_log_tells_whether_newton_converged(log, failed):
    assert fit.newton_failed(log) is failed


@pytest.mark.parametrize("log", ["", "Note: Transient op started\n", "ring probe\n"])
def test_probe_log_without_its_end_fails(log):
    with pytest.raises(FitError, match="did not finish"):
        fit.newton_failed(log)


def test_probe_deck_runs_one_operating_point_on_newton_alone():
    deck = fit.probe_deck("h.spice", "n.spice", 1.2)
    control = deck.split(".control")[1]
    assert "optran 1 0 0 1p 1p 0" in control
    assert control.count("\nop\n") == 1 and "tran " not in control.replace("optran", "")
    assert fit.PROBE_DONE in control
    assert ".options method=trap rshunt=1e10 gmin=1e-10 abstol=1e-11 noinit \n" in deck


@pytest.mark.parametrize("log, options", [
    (CONVERGED_LOG, fit.NEWTON_OPTIONS),
    ("Note: Starting dynamic gmin stepping\nring probe done\n", fit.SOURCE_OPTIONS),
])
def test_options_come_from_one_probe_a_folder(monkeypatch, tmp_path, log, options):
    names = []

    def simulate(folder, name, text, tolerate=False):
        names.append((folder, name))
        return log

    monkeypatch.setattr(fit, "simulate", simulate)
    monkeypatch.setattr(fit, "_op_options", {})
    said = []
    for _ in range(2):
        assert fit.op_options(str(tmp_path), "h.spice", "n.spice", 1.2, report=said.append) == options
    assert names == [(str(tmp_path), fit.PROBE_NAME)] and len(said) == 1
    assert fit.op_options(str(tmp_path / "other"), "h.spice", "n.spice", 1.2, report=said.append) == options
    assert len(names) == 2


def test_ring_and_memory_decks_take_the_options():
    ring = fit.ring_deck("h.spice", "n.spice", 1.2, options=fit.SOURCE_OPTIONS)
    memory = fit.memory_deck("h.spice", "n.spice", 1.2, 3.3, 5, 0.575, options=fit.SOURCE_OPTIONS)
    for deck in (ring, memory):
        assert ".options method=trap rshunt=1e10 gmin=1e-10 abstol=1e-11 noinit klu noopiter gminsteps=0\n" in deck
