import math
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import lock_start as ls  # noqa: E402
from foydl import transistor_loop as tl  # noqa: E402

PERIOD = 5e-9
RING = PERIOD / 16


def ngspice(folder, text):
    """Run a deck in batch mode; the run must end without an error."""
    path = os.path.join(folder, "case.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", log, re.M | re.I), log
    return log


def echoed(log, tag="case"):
    return {name: float(value) for name, value in re.findall(rf"^{tag} (\w+) (\S+)\s*$", log, re.M)}


def crossings(log):
    return [float(value) for value in re.findall(r"^edge\d+\s+=\s+(\S+)", log, re.M)]


# Reference, inj_en and pump_en for delays from 0 to one reference cycle

@pytest.mark.parametrize("delay", [0.0, 1.7e-9, 2.45e-9, 4.99e-9])
def test_one_low_phase_stretched_and_the_controls_follow_it(tmp_path, delay):
    times = ls.timing({"hold": 17.46e-9})
    measures = [f"meas tran edge{index} when v(ref)=0.6 rise={index + 1}" for index in range(9)]
    measures += [f"meas tran edge{index + 9} when v(ref)=0.6 fall={index + 1}" for index in range(9)]
    measures += ["meas tran edge18 when v(inj)=0.6 rise=1", "meas tran edge19 when v(pump)=0.6 rise=1"]
    deck = "\n".join(["* stretched reference", ".param vdd=1.2", ls.reference_source(times["stretch"]),
                      "Vdelay delay 0 dc 0", "Rref ref_src ref 1", "Cref ref 0 1f", ls.control_source("inj", "inj", times["inject"]),
                      ls.control_source("pump", "pump", times["pump"]), ".control",
                      f"stop when time > {times['stretch'] - 1e-9:.6g}", "tran 2p 52n 0 2p uic",
                      f"alter vdelay dc = {delay * 1e9:.6g}", "delete all", "resume"] + measures + [".endc", ".end"])
    edges = crossings(ngspice(str(tmp_path), deck))
    rises, falls, inject, pump = edges[:9], edges[9:18], edges[18], edges[19]
    half = 0.05e-9
    # the edges before the stretch are those of the plain reference
    assert rises[:4] == pytest.approx([0.5e-9 + half + index * PERIOD for index in range(4)], abs=2e-12)
    # one low phase grows by the delay, and every later edge moves by it
    stretched = [rise - fall for fall, rise in zip(falls, rises[1:])]
    assert stretched[4] == pytest.approx(PERIOD / 2 + delay, abs=3e-12)
    assert [value for index, value in enumerate(stretched) if index != 4] == pytest.approx(
        [PERIOD / 2] * (len(stretched) - 1), abs=3e-12)
    first = times["first"] + delay + half
    assert first in [pytest.approx(rise, abs=2e-12) for rise in rises]
    # two whole cycles between the stretched phase and the first injected edge
    assert first - rises[5] == pytest.approx(2 * PERIOD, abs=3e-12)
    # inj_en in mid cycle, with the reference low, about 2.2 ns before the edge
    last_fall = max(fall for fall in falls if fall < first)
    assert last_fall < inject < first and first - inject == pytest.approx(2.2e-9, abs=3e-12)
    # pump_en 1 to 4 ns after the first injected edge
    assert 1e-9 <= pump - first <= 4e-9


def test_a_step_moves_only_the_edges_after_it(tmp_path):
    times = ls.timing({"hold": 17.46e-9})
    step_after = times["first"] + 2 * PERIOD - 1e-9
    measures = [f"meas tran edge{index} when v(ref)=0.6 rise={index + 1} td=26n" for index in range(5)]
    deck = "\n".join(["* stepped reference", ".param vdd=1.2", ls.reference_source(times["stretch"], step_after, 20e-12),
                      "Vdelay delay 0 dc 1.25", "Rref ref_src ref 1", "Cref ref 0 1f", ".control",
                      "tran 2p 50n 0 2p uic"] + measures + [".endc", ".end"])
    edges = crossings(ngspice(str(tmp_path), deck))
    assert [b - a for a, b in zip(edges, edges[1:])] == pytest.approx([PERIOD, PERIOD, PERIOD, PERIOD + 20e-12],
                                                                      abs=2e-12)


# The window's ring edge and the reference's delay

def window_deck(ring, aim):
    """Ring at period ring with its fb rising at 0.2 ns + k ring, the window's edge the fifth of every sixteen,
    and the reference pair 0.3 ns after its source edge at 20.5 ns."""
    start = 0.2e-9
    sources = [
        f"Vfb xdut.fb_p 0 pulse(-1 1 {start - 10e-12:.9g} 20p 20p {ring / 2 - 20e-12:.9g} {ring:.9g})",
        f"Vtap xdut.tapb_p 0 pulse(-1 1 {start - 78e-12 + ring - 10e-12:.9g} 20p 20p {ring / 2 - 20e-12:.9g} "
        f"{ring:.9g})",
        f"Vmq xdut.xsel.mq_p 0 pulse(-1 1 {start + 5 * ring - 367e-12 - 10e-12:.9g} 20p 20p {ring:.9g} "
        f"{16 * ring:.9g})",
        "Vref xdut.ref_p 0 pulse(-1 1 20.79n 20p 20p 2.48n 5n)",
    ] + [f"Vn{name} xdut.{name}_n 0 0" for name in ("fb", "tapb", "ref")] + ["Vmqn xdut.xsel.mq_n 0 0", "Vhold hold 0 dc 0",
                                                                          "Vdelay delay 0 dc 0"]
    decide = 25.25e-9
    lines = ls.window_lines(decide) + [f"let a_period = {ring:.9g}", f"let a_fitted = {ring:.9g}",
                                       "let a_lock = 0.55"]
    lines += ls.placement_lines(decide, 20.5e-9, 35.5e-9, RING, 2.2e-9, -0.1e-9, aim)
    lines += [f"echo \"case {name} $&{name}\"" for name in ("w_edge", "w_period", "w_ref", "d_ref", "delay_ns",
                                                              "held_early", "shift")]
    return "\n".join(["* window and placement", *sources, "R1 xdut.fb_p 0 1k", ".control",
                      f"tran 1p {decide:.6g} 0 1p uic", *lines, ".endc", ".end"]), start


@pytest.mark.parametrize("aim", [-3e-12, 4e-12])
@pytest.mark.parametrize("ring", [RING, RING + 0.4e-12, RING - 0.3e-12])
def test_the_reference_lands_on_the_window_edge_plus_the_aim(tmp_path, aim, ring):
    deck, start = window_deck(ring, aim)
    found = echoed(ngspice(str(tmp_path), deck))
    last = max(start + 5 * ring + index * 16 * ring for index in range(8)
               if start + 5 * ring + index * 16 * ring - 367e-12 < 25.25e-9 - 0.9e-9)
    assert found["w_edge"] == pytest.approx(last, abs=0.5e-12)
    assert found["w_period"] == pytest.approx(ring, abs=0.01e-12)
    assert found["d_ref"] == pytest.approx(0.3e-9, abs=1e-12)
    assert found["w_ref"] == pytest.approx(last, abs=0.5e-12)
    # a slow ring moves the hold up, and its later edges come later while it follows
    assert found["held_early"] - 0.55 == pytest.approx((RING - ring) / -0.1e-9, abs=2e-6)
    shift = (ring - RING) / RING * (25.25e-9 - last + 2.2e-9)
    assert found["shift"] == pytest.approx(shift, abs=0.01e-12)
    placed = last + shift + math.ceil((35.5e-9 + 0.3e-9 + aim - last - shift) / (16 * RING)) * 16 * RING - aim - 0.3e-9
    assert found["delay_ns"] * 1e-9 == pytest.approx(placed - 35.5e-9, abs=1e-12)
    assert 0 <= found["delay_ns"] < 5


def test_the_stretch_starts_late_in_the_low_phase_after_the_hold_has_settled():
    stretch, rise = ls.stretch_moment(25.2e-9)
    assert stretch == pytest.approx(25.3e-9) and rise == pytest.approx(25.5e-9)
    stretch, rise = ls.stretch_moment(25.6e-9)
    assert stretch == pytest.approx(30.3e-9) and rise == pytest.approx(30.5e-9)
    times = ls.timing({"hold": 17.46e-9})
    assert times["decide"] < times["stretch"] < 25.5e-9
    assert times["stretch"] - 17.46e-9 > ls.DECIDE_AFTER


# The first injection

def first_table(pulses, up_level=0.0, open_end=False):
    time = [index * 1e-12 for index in range(40000)]
    sel = []
    for moment in time:
        inside = any(start <= moment < start + width for start, width in pulses)
        sel.append(0.3 if inside else -0.3)
    if open_end:
        sel[-1000:] = [0.3] * 1000
    return time, {"v(xdut.sel_p)": sel, "v(xdut.sel_n)": [0.0] * len(time),
                  "v(xdut.up)": [up_level] * len(time), "v(xdut.dn)": [0.0] * len(time)}


def test_the_first_injection_lists_each_select_pulse_and_the_detector_state():
    time, table = first_table([(10e-9, 150e-12), (25e-9, 160e-12), (36e-9, 150e-12)])
    found = ls.first_injection(time, table, 8e-9, 28e-9, 30e-9, 1.2)
    assert [(round(start * 1e12), round(width * 1e12)) for start, width in found["pulses"]] == [(10000, 150),
                                                                                                 (25000, 160)]
    assert found["clear"] and found["held_v"] == 0.0


def test_a_detector_held_set_before_the_first_event_is_not_clear():
    time, table = first_table([(10e-9, 150e-12)], up_level=1.1)
    assert not ls.first_injection(time, table, 8e-9, 28e-9, 30e-9, 1.2)["clear"]


def test_a_select_pulse_that_never_ends_fails():
    time, table = first_table([(10e-9, 150e-12)], open_end=True)
    with pytest.raises(tl.BenchError):
        ls.first_injection(time, table, 8e-9, 28e-9, 39.5e-9, 1.2)


def test_a_run_with_no_point_before_the_first_event_fails():
    time, table = first_table([(10e-9, 150e-12)])
    with pytest.raises(tl.BenchError):
        ls.first_injection(time, table, 8e-9, 30e-9, 30.05e-9, 1.2)


# The fine correction before the pump starts

def fine_deck(ring, slope, aim):
    """fb at period ring with an edge at 30.81 ns, the reference pair at the multiplexer rising at 30.8 ns."""
    lines = ["let delay_ns = 0", f"let slope = {slope * 3.1 / 3.0:.9g}", "let held_early = 0.55"]
    lines += ls.fine_lines(30.5e-9, RING, aim)
    lines += [f"echo \"case {name} $&{name}\"" for name in ("f_period", "fine_mv", "held", "placed_ps", "hold_na")]
    edge = 30.81e-9 - 40 * ring
    return "\n".join([
        "* fine correction",
        f"Vfb xdut.fb_p 0 pulse(-1 1 {edge - 5e-12:.9g} 10p 10p {ring / 2 - 10e-12:.9g} {ring:.9g})",
        "Vfbn xdut.fb_n 0 0",
        "Vref xdut.ref_p 0 pulse(-1 1 30.795n 10p 10p 2.4n 5n)", "Vrefn xdut.ref_n 0 0",
        "Vhold hold 0 dc 0.5", "Vvctrl xdut.vctrl 0 dc 0.4999",
        ".control", "tran 1p 31.2n 0 1p uic", *lines, ".endc", ".end"])


@pytest.mark.parametrize("ring", [RING + 0.2e-12, RING - 0.3e-12])
def test_the_fine_charge_moves_vctrl_by_the_period_error_over_the_slope(tmp_path, ring):
    slope = -0.1e-12 / 1e-3
    found = echoed(ngspice(str(tmp_path), fine_deck(ring, slope, -2e-12)))
    assert found["f_period"] == pytest.approx(ring, abs=1e-15)
    deck_slope = slope * 3.1e-10 / 3.0e-10
    assert found["fine_mv"] == pytest.approx((RING - ring) / deck_slope * 1e3, rel=1e-3)
    # a slow ring moves vctrl up, a fast one down
    assert (found["fine_mv"] > 0) == (ring > RING)
    assert found["held"] == pytest.approx(0.55 + found["fine_mv"] * 1e-3, abs=1e-6)
    assert found["placed_ps"] == pytest.approx(10 + 2, abs=0.05)
    assert found["hold_na"] == pytest.approx(1000, rel=1e-6)


# The run's script

def test_the_script_kicks_twice_holds_places_and_corrects_in_order():
    from foydl import fit
    params = fit.read_params(os.path.join(os.path.dirname(__file__), "cases", "model_params_tt.txt"))
    times = {"charge": 2.3e-9, "thermal_from": 6.4e-9, "thermal_to": 11.4e-9, "a_start": 12e-9, "a_end": 17.41e-9,
             "hold": 17.46e-9, "held": 0.575, "source_edge": 20.5e-9, "end": 86.2e-9, "drift_from": 45.5e-9,
             "drift_to": 65.5e-9}
    slow = {"match": [(0.35, 0.70), (0.80, 0.79)], "dump": [(0.35, 0.36), (0.80, 0.81)]}
    thermal = ([("xdut.xq1", 1)], {1: (11.3e3, 11.3e-9)})
    lines = ls.locked_tran(86.2e-9, params["ring"][4], 312.6e-12, dict(params, lag_s=2.2e-9), times, slow, thermal,
                           -2e-12, -1e-10).splitlines()
    order = ["alter ith0 dc = $&thk0",                               # first kick, before the period is read
             "meas tran a_first when fbd=0 rise=1 td=1.2e-08",
             "alter vhold dc = $&a_lock",                            # the hold at the lock vctrl
             "echo \"thermal_deficit_2 xdut.xq1 $&thd0\"",           # the second kick, at the lock vctrl's power
             "alter vdelay dc = $&delay_ns",                         # the reference's one delay
             "stop when time > $&fine_moment",
             "alter vhold dc = $&held",                              # the fine correction before pump_en
             "stop when time > $&end_at"]
    positions = [lines.index(line) for line in order]
    assert positions == sorted(positions)
    assert lines.count("alter ith0 dc = $&thk0") == 2
    assert "meas tran tha0 find v(xdut.xq1.t) at=1.836e-08" in lines[positions[2]:positions[3]]
    assert "meas tran thb0 find v(xdut.xq1.t) at=2.036e-08" in lines[positions[2]:positions[3]]
    assert "meas tran thc0 find v(xdut.xq1.t) at=$&drift_from" in lines[positions[-1]:]


# The aimed balance

def pump_table(balance, current, cap=0.7e-12, tail=0.0):
    """A pump run of AIM_SEQUENCE whose events leave current times (error - balance) on cap, and a tail of the
    previous event's charge times tail just before the next event."""
    from foydl import fit
    found = fit.events(None, ls.AIM_SEQUENCE)
    step = 1e-12
    time = [index * step for index in range(int((found[-1][0] + 4.5e-9) / step))]

    def pair(moments):
        wave = []
        for moment in time:
            inside = [edge for edge in moments if edge - 10e-12 <= moment < edge + 2.5e-9]
            wave.append(min(1.0, (moment - inside[0]) / 10e-12) if inside else -1.0)
        return wave
    ref = pair([moment for moment, _ in found])
    ring = pair([moment + error for moment, error in found])
    vctrl, level, previous = [], 0.5, 0.0
    jumps = [(moment, current * (error - balance)) for moment, error in found]
    for moment in time:
        for at, charge in jumps:
            if at <= moment < at + step:
                level += charge / cap + tail * previous / cap
                previous = charge
        vctrl.append(level)
    return time, {"ref_cml": ref, "fb_cml": ring, "v(vctrl)": vctrl}


@pytest.mark.parametrize("balance", [-3e-12, 2.5e-12])
def test_the_steady_balance_is_the_error_of_zero_charge(balance):
    time, columns = pump_table(balance, 180e-6)
    found = ls.steady_balance(time, columns, ls.AIM_SEQUENCE, ls.AIM_READ, 0.5, 0.7e-12)
    assert found["balance"] == pytest.approx(balance, abs=0.05e-12)
    assert found["current"] == pytest.approx(180e-6, rel=0.02)
    assert found["errors"] == pytest.approx([4e-12, 4e-12, -4e-12, -4e-12], abs=0.02e-12)


def test_a_run_with_an_event_missing_fails():
    from foydl import fit
    time, columns = pump_table(0.0, 180e-6)
    cut = int(fit.events(None, ls.AIM_SEQUENCE)[6][0] / 1e-12)
    columns["fb_cml"][cut - 200:cut + 200] = [-1.0] * 400
    with pytest.raises(fit.FitError):
        ls.steady_balance(time, columns, ls.AIM_SEQUENCE, ls.AIM_READ, 0.5, 0.7e-12)


# The bench's own check of the run's delay

FOUND = {"w_ref": 21.9881e-9, "shift": 3.699e-12, "d_ref": 425.2e-12, "delay_ns": 0.0}


def delay_case(aim=-0.06e-12):
    placed = FOUND["w_ref"] + FOUND["shift"]
    target = RING + 0.01e-12
    while placed < 35.5e-9 + FOUND["d_ref"] + aim:
        placed += 16 * target
    return dict(FOUND, delay_ns=(placed - aim - FOUND["d_ref"] - 35.5e-9) * 1e9), target, aim


def test_a_delay_that_the_bench_repeats_passes():
    found, target, aim = delay_case()
    ls.check_delay(found, 35.5e-9, target, aim)


@pytest.mark.parametrize("moved", [2e-3, -2e-3, 5.0])
def test_a_delay_that_the_bench_does_not_repeat_fails(moved):
    found, target, aim = delay_case()
    with pytest.raises(tl.BenchError):
        ls.check_delay(dict(found, delay_ns=found["delay_ns"] + moved), 35.5e-9, target, aim)
