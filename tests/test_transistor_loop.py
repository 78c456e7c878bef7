import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import measure  # noqa: E402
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
    (vce, device), (gate, node), values = tl.read_ratings(log, hbts, gates)
    assert vce == 1.32 and device == ("xq1" if order[0] > order[1] else "xq2")
    assert gate == pytest.approx(1.22) and node == ("g1" if order[1] > order[0] else "g2")
    assert values == pytest.approx({"g1": order[1] - 0.1, "g2": order[0] - 0.1})


def test_ratings_missing_from_the_log_fail():
    with pytest.raises(tl.BenchError):
        tl.read_ratings("vce xq1 1.2\n", [("xq1", "c1", "e1"), ("xq2", "c2", "0")], [])
    with pytest.raises(tl.BenchError):
        tl.read_ratings("vce xq1 1.2\n", [("xq1", "c1", "e1")], ["g1"])


@pytest.mark.parametrize("log", ["vce xq1 1.2\ngate g1 1.1\ngate g1 1.2\n",
                                 "vce xq1 1.2\ngate g1 1.1\ngate g2 1..2\n",
                                 "vce xq1 1.2\ngate g1 1.1\ngate g2 nan\n",
                                 "vce xq1 1.2\ngate g1 1.1\ngate g3 1.2\n"])
def test_a_repeated_garbled_or_foreign_gate_value_fails(log):
    with pytest.raises(tl.BenchError):
        tl.read_ratings(log, [("xq1", "c1", "e1")], ["g1", "g2"])


BLOCKS_DECK = """
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt pair a y vdd
x1 a mid vdd 0 inv
x2 mid y vdd 0 inv
xq vdd y 0 npn13g2
.ends
.subckt top in out vdd
xpfd in both vdd pair
xsel both out vdd pair
xoff 0 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
xdut in out vdd top
xload out z vdd 0 inv
"""


def test_thin_gates_are_grouped_by_the_block_that_holds_the_device():
    from foydl import netlist
    subcircuits, top = netlist.parse(BLOCKS_DECK)
    assert tl.thin_gates(subcircuits, top) == {
        "xdut.xpfd": ["in", "xdut.xpfd.mid"], "xdut.xsel": ["xdut.both", "xdut.xsel.mid"],
        "xdut": ["vdd"], "xload": ["out"]}


@pytest.mark.parametrize("path, block", [("xdut.xpfd.x1.xn", "xdut.xpfd"), ("xdut.xm1", "xdut"),
                                         ("xload.x3.xp", "xload"), ("xlbias", "xlbias")])
def test_block_of_a_device(path, block):
    assert tl.block_of(path) == block


@pytest.mark.parametrize("order", [(1.294, 1.427), (1.427, 1.294)])
def test_each_block_keeps_its_own_worst_node_in_either_order(order):
    values = {"xdut.xpfd.both_n": order[0], "xdut.xpfd.up": 1.20, "xdut.xsel.ref_b": order[1], "xdut.up": 1.25}
    blocks = {"xdut.xpfd": ["xdut.up", "xdut.xpfd.both_n", "xdut.xpfd.up"],
              "xdut.xsel": ["xdut.up", "xdut.xsel.ref_b"]}
    worst = tl.block_ratings(values, blocks)
    assert worst == {"xdut.xpfd": (order[0], "xdut.xpfd.both_n"), "xdut.xsel": (order[1], "xdut.xsel.ref_b")}


def test_a_block_whose_node_has_no_value_fails():
    with pytest.raises(tl.BenchError):
        tl.block_ratings({"xdut.up": 1.2}, {"xdut.xpfd": ["xdut.up", "xdut.xpfd.both_n"]})
    with pytest.raises(tl.BenchError):
        tl.block_ratings({"xdut.up": 1.2}, {"xdut.xpfd": []})


@pytest.mark.parametrize("order", [(1.30, 1.36), (1.36, 1.30)])
def test_block_notes_take_the_worst_of_both_runs_largest_first(order, capsys):
    blocks = {"xdut.xpfd": ["a"], "xdut.xsel": ["b"]}
    first = ((1.1, "xq1"), (order[0], "a"), {"a": order[0], "b": 1.28})
    second = ((1.1, "xq1"), (order[1], "a"), {"a": order[1], "b": 1.33})
    tl.show_ratings([first, second], "two runs", blocks=blocks)
    printed = capsys.readouterr().out.splitlines()
    assert "thin_gate_max_v = 1.3600" in printed
    notes = [line for line in printed if line.startswith("thin_gate_x")]
    assert notes == ["thin_gate_xdut.xpfd: 1.3600 V at a", "thin_gate_xdut.xsel: 1.3300 V at b"]


def test_rating_lines_measure_against_ground_or_the_emitter():
    lines = tl.rating_lines([("xq1", "c1", "e1"), ("xq2", "c2", "0")], ["g1"]).splitlines()
    assert "let rating = vecmax(v(c1) - v(e1))" in lines
    assert "let rating = vecmax(v(c2) - 0)" in lines
    assert "let rating = vecmax(v(g1))" in lines


@pytest.mark.parametrize("order", [(1.25, 1.31), (1.31, 1.25)])
def test_shown_ratings_are_the_worst_of_both_runs(order, capsys):
    first = ((order[0], "xq1"), (order[1] - 0.1, "g1"))
    second = ((order[1], "xq2"), (order[0] - 0.1, "g2"))
    tl.show_ratings([first, second], "two runs")
    printed = capsys.readouterr().out
    assert "vce_max_v = 1.3100" in printed
    assert f"worst_hbt: {'xq2' if order[1] > order[0] else 'xq1'}" in printed
    assert "thin_gate_max_v = 1.2100" in printed
    assert f"worst_thin_gate: {'g1' if order[1] > order[0] else 'g2'}" in printed


RING = {4: [(0.35, 343.4e-12), (0.575, 318.7e-12), (0.80, 298.0e-12)]}


@pytest.mark.parametrize("vctrl, period", [(0.35, 343.4e-12), (0.4625, 331.05e-12), (0.6875, 308.35e-12),
                                           (0.90, 288.8e-12), (0.30, 348.888889e-12)])
def test_model_period_interpolates_and_extrapolates(vctrl, period):
    assert tl.model_period(RING, 4, vctrl) == pytest.approx(period, abs=0.01e-12)
    assert tl.model_vctrl(RING, 4, period) == pytest.approx(vctrl, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_lock_vctrl_scales_the_fitted_curve(order):
    # a deck 4 % faster than the fit everywhere locks where the fit runs at target / 0.96
    measured = [(0.96 * tl.model_period(RING, 4, v), v) for v in (0.62, 0.66)]
    if order:
        measured.reverse()
    lock, ratio = tl.lock_vctrl(RING, 4, 312.0e-12, measured)
    assert ratio == pytest.approx(0.96)
    assert tl.model_period(RING, 4, lock) * 0.96 == pytest.approx(312.0e-12, abs=1e-15)
    assert lock < 0.575


def test_lock_vctrl_needs_the_band():
    with pytest.raises(tl.BenchError):
        tl.lock_vctrl(RING, 5, 312e-12, [(300e-12, 0.6)])


# The lock vctrl is the one that lock_vctrl gives for the case's band 4 and this period.
STEER_LOG = "\n".join(f"steer {name} {value}" for name, value in (
    ("a_period", "3.15902E-10"), ("a_vctrl", "0.295303"), ("a_lock", "0.328720"), ("v_release", "0.301187"),
    ("kick_current", "2.17948E-05"), ("match_lock", "0.7412"), ("v_fine", "0.329"), ("fine_current", "9.6E-07")))
STEER_PARAMS = os.path.join(os.path.dirname(__file__), "cases", "model_params_tt.txt")
LOCK = {"vctrl": 0.52, "error": 6.0e-12}


def test_a_steered_run_agrees_with_the_bench():
    from foydl import fit
    params = fit.read_params(STEER_PARAMS)
    steer = tl.read_steer(STEER_LOG)
    assert steer["a_period"] == pytest.approx(315.902e-12)
    tl.check_steer(steer, params, 4, tl.target_period(params, LOCK))


@pytest.mark.parametrize("value", ["0.3283", "0.3291"])
def test_a_steered_run_that_disagrees_fails(value):
    from foydl import fit
    params = fit.read_params(STEER_PARAMS)
    steer = tl.read_steer(STEER_LOG.replace("steer a_lock 0.328720", f"steer a_lock {value}"))
    with pytest.raises(tl.BenchError):
        tl.check_steer(steer, params, 4, tl.target_period(params, LOCK))


def test_the_target_carries_the_error_and_the_memory():
    params = {"alpha": 0.25}
    assert tl.target_period(params, LOCK) * 16 == pytest.approx(5e-9 + 1.25 * 6e-12)
    assert tl.target_period({"alpha": 0.0}, {"vctrl": 0.5, "error": -6e-12}) * 16 == pytest.approx(5e-9 - 6e-12)


@pytest.mark.parametrize("log", [STEER_LOG.replace("steer a_lock 0.328720\n", ""),
                                 STEER_LOG + "\nsteer a_lock 0.4",
                                 STEER_LOG.replace("0.295303", "nan?x")])
def test_a_missing_repeated_or_garbled_steer_value_fails(log):
    with pytest.raises(tl.BenchError):
        tl.read_steer(log)


def test_the_steering_script_reads_its_point_and_kicks():
    from foydl import fit
    params = fit.read_params(STEER_PARAMS)
    times = {"charge": 2.3e-9, "thermal_from": 3.5e-9, "thermal_to": 5.5e-9, "a_start": 6e-9, "a_end": 11.4e-9,
             "release": 11.5e-9, "kick_on": 12.5e-9, "fine": 36e-9, "held": 0.575}
    slow = {"match": [(0.35, 0.70), (0.80, 0.79)], "dump": [(0.35, 0.36), (0.80, 0.81)]}
    thermal = ([("xdut.xq1", 1), ("xdut.xq2", 2)], {1: (11.3e3, 11.3e-9), 2: (6.1e3, 6.1e-9)})
    script = tl.steered_tran(80e-9, params["ring"][4], tl.target_period(params, LOCK), params, times, slow, thermal)
    lines = script.splitlines()
    assert lines[:2] == ["stop when time > 2.3e-09", "tran 2e-12 8e-08 0 2e-12 uic"]
    assert "let match_current = (0.745000 - match_before) * 1.01e-12 / 1e-09" in lines
    assert "let match_current = (match_lock - match_before) * 1.01e-12 / 1e-09" in lines
    assert "meas tran v_fine find v(xdut.vctrl) at=3.595e-08" in lines
    assert lines.index("alter ikick_dump dc = $&dump_current") < lines.index("alter ikick_dump dc = 0")
    assert "stop when time > 1.14e-08" in lines
    assert "meas tran a_first when fbd=0 rise=1 td=6e-09" in lines
    assert "meas tran a_last when fbd=0 rise=17 td=6e-09" in lines
    assert "meas tran v_release find v(xdut.vctrl) at=1.245e-08" in lines
    assert lines.index("alter ikick dc = $&kick_current") < lines.index("alter ikick dc = 0")
    assert "stop when time > 1.35e-08" in lines
    assert "let thd1 = 3.05 * (thb1 - tha1) + thm1 - thb1" in lines
    assert "meas tran thm0 avg v(xdut.xq1.t) from=3.5e-09 to=5.5e-09" in lines
    assert (lines.index("stop when time > 5.5e-09") < lines.index("alter ith0 dc = $&thk0")
            < lines.index("stop when time > 5.7e-09") < lines.index("alter ith0 dc = 0")
            < lines.index("meas tran thc0 find v(xdut.xq1.t) at=6e-09") < lines.index("meas tran a_first when fbd=0 rise=1 td=6e-09"))


def test_thermal_kick_lines_carry_each_size_own_network():
    sizes = [("xdut.xa", 1), ("xdut.xb", 4)]
    lines = tl.thermal_kick_lines(sizes, {1: (11.3e3, 11.3e-9), 4: (3.26e3, 5.2e-9)}, 3.5e-9, 8.5e-9, 0.3e-9)
    small = next(line for line in lines if line.startswith("let thk0 "))
    large = next(line for line in lines if line.startswith("let thk1 "))
    assert float(small.split("* ")[-1]) == pytest.approx(measure.thermal_kick(1.0, 11.3e3, 11.3e-9, 0.3e-9))
    assert float(large.split("* ")[-1]) == pytest.approx(measure.thermal_kick(1.0, 3.26e3, 5.2e-9, 0.3e-9))
    assert "let thd1 = 1.04 * (thb1 - tha1) + thm1 - thb1" in lines
    with pytest.raises(KeyError):
        tl.thermal_kick_lines([("xdut.xc", 2)], {1: (11.3e3, 11.3e-9)}, 3.5e-9, 8.5e-9, 0.3e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_read_thermal_takes_the_largest_magnitude_in_either_order(order):
    sizes = [("xdut.xa", 1), ("xdut.xb", 1)]
    log = "\n".join(["thermal_drift xdut.xa 0.012", "thermal_drift xdut.xb -0.031"][::order])
    assert tl.read_thermal(log, "thermal_drift", sizes) == (-0.031, "xdut.xb")


@pytest.mark.parametrize("log", ["thermal_drift xdut.xa 0.012\n",
                                 "thermal_drift xdut.xa 0.01\nthermal_drift xdut.xb 0.0.2\n",
                                 "thermal_drift xdut.xa 0.01\nthermal_drift xdut.xb nan\n"])
def test_read_thermal_needs_every_hbt_as_a_number(log):
    with pytest.raises(tl.BenchError):
        tl.read_thermal(log, "thermal_drift", [("xdut.xa", 1), ("xdut.xb", 1)])


PAUSED = "436: condition met: stop  when time > 4.1e-08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"


@pytest.mark.parametrize("log, finished", [
    ("No. of Data Rows : 100\n", True),
    (PAUSED * 3 + "No. of Data Rows : 100\n", True),
    ("tran simulation interrupted\n", False),
    (PAUSED + "simulation interrupted\n", False),
    ("Error: measure a_first failed\n", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 9.1e-09\n", False),
    ("tran simulation(s) aborted\n", False),
])
def test_only_the_runs_own_pauses_may_interrupt_it(log, finished):
    assert tl.run_finished(log) == finished


@pytest.mark.parametrize("x, y", [(0.1, 0.55), (0.5, 0.65), (0.9, 0.75)])
def test_interpolate_inside_and_beyond(x, y):
    assert tl.interpolate([(0.3, 0.6), (0.7, 0.7)], x) == pytest.approx(y)

