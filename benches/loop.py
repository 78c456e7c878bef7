#!/usr/bin/env python3
"""Loop bench in two runs: the model fitted at this corner settles the loop, and ten cycles on transistors started in lock check it."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import lock_start, measure, model_run  # noqa: E402
from foydl import transistor_loop as tl  # noqa: E402
from foydl.transistor_loop import RATIO, REF_PERIOD, RING_PERIOD  # noqa: E402

STEP = 20e-12
STEP_AFTER = 4
COMPARED = 5
# The first injected edge comes with the pump off, the next is the settling
# event, and the four measured cycles start at the one after it.
FIRST_MEASURED = 2
# vctrl's motion between events is fitted from 2.5 to 4.8 ns after each reference edge
BETWEEN_EVENTS = (2.5e-9, 4.8e-9)


def started_cycles(setup, codes, params, lock, aim, hbts, gates):
    """Ten cycles of the whole deck started in lock, the reference stepped after the fourth measured one."""
    step_from = FIRST_MEASURED + STEP_AFTER
    run = lock_start.started_run(setup, codes, params, lock, aim, hbts, gates,
                                 FIRST_MEASURED - 1 + STEP_AFTER + COMPARED, (FIRST_MEASURED, step_from),
                                 step_after=step_from, step=STEP)
    time, table, ref = run["time"], run["table"], run["ref"]
    measured = ref[FIRST_MEASURED:FIRST_MEASURED + 1 + STEP_AFTER]
    judged = tl.judge_cycles(setup, time, table, measured)
    skipped = max(value for moment, value in zip(time, table["v(skipped)"]) if moment >= run["inject_on"])
    vctrl = table["v(xdut.vctrl)"]
    compared = ref[FIRST_MEASURED - 1:FIRST_MEASURED + STEP_AFTER + COMPARED]
    return dict(run, **judged, own=measure.own_edge_errors(compared, judged["fb"], RING_PERIOD / 2),
                first_own=measure.own_edge_errors(ref[:1], judged["fb"], RING_PERIOD / 2)[0],
                skipped_v=skipped, start_v=measure.sample(time, vctrl, [run["pump_on"]])[0],
                first=lock_start.first_injection(time, table, run["inject_on"], run["pump_on"], ref[1], setup.vdd),
                match=measure.sample(time, table["v(xdut.xcp.match)"], [run["pump_on"], time[-1]]),
                excursions=measure.cycle_excursions(time, vctrl, measured),
                slopes=measure.slope_between(time, vctrl, measured[:-1], *BETWEEN_EVENTS))


def main():
    setup = tl.environment()
    tl.spiceinit(setup.folder)
    hbts, gates = tl.rating_nodes(setup.cells)
    blocks = tl.gate_blocks(setup.cells)

    codes, params, params_path, lock = tl.settle(setup)
    aim = lock_start.aimed_balance(setup, codes, lock["vctrl"], params["cap_f"])
    tl.show(f"pump deck at icp {codes['icp']}, trim {codes['trim']} and the model's lock vctrl", [
        ("aimed_balance_ps", f"{aim['balance'] * 1e12:.3f}")], [
        ("pump_deck_point", f"{aim['vctrl']:.4f} V, {aim['current'] * 1e6:.2f} uA effective"),
        ("model_lock_error_ps", f"{lock['error'] * 1e12:.3f}")])

    # ten cycles on transistors, started in lock
    cycles = started_cycles(setup, codes, params, lock, aim["balance"], hbts, gates)
    shown, notes = lock_start.start_lines(cycles, params, codes["band"])
    tl.show("free-running point and start of the transistor run", shown, notes)
    shown, notes = tl.lock_lines(cycles)
    excursion = max(cycles["excursions"])
    slope = sum(cycles["slopes"]) / len(cycles["slopes"])
    tl.show(f"transistor run started in lock, {STEP_AFTER} cycles before the phase step", shown + [
        ("start_offset_mv", f"{(cycles['start_v'] - cycles['start']['a_lock']) * 1e3:.2f}"),
        ("skipped_max_v", f"{cycles['skipped_v']:.3f}"),
        ("vctrl_excursion_mv", f"{excursion * 1e3:.3f}"),
        ("vctrl_slope_mv_per_ns", f"{slope * 1e3 / 1e9:.4f}"),
        ("vctrl_current_na", f"{slope * params['cap_f'] * 1e9:.1f}")], [
        ("pump_match_v", f"{cycles['match'][0]:.4f} at the pump start, {cycles['match'][1]:.4f} at the end"),
        ("vctrl_excursions_mv", " ".join(f"{value * 1e3:.3f}" for value in cycles["excursions"]))] + notes)
    tl.show_ratings([cycles["ratings"]], "transistor run started in lock", blocks=blocks)

    # The transistors' errors from the settling event on give the loop's balance,
    # and the loop fitted to them takes the start that has not settled off the
    # answer to the step. The model runs the same cycles from capture at its own
    # lock, and a run with no step is taken off its answer. Both answers are
    # then read for gain and memory alike.
    own = [error * 1e12 for error in cycles["own"]]
    step_index = 1 + STEP_AFTER
    step_cycle = FIRST_MEASURED + STEP_AFTER
    arguments = (params_path, RATIO, codes["band"], codes["icp"], codes["trim"], lock["vctrl"])
    stepped = model_run.step_response(*arguments, STEP * 1e12, step_cycle + COMPARED, step_cycle)
    unstepped = model_run.step_response(*arguments, 0.0, step_cycle + COMPARED, step_cycle)
    model = [a - b for a, b in zip(stepped[step_cycle:], unstepped[step_cycle:])]
    notes = [("own_errors_from_settling_ps", " ".join(f"{error:.2f}" for error in own)),
             ("step_model_ps", " ".join(f"{error:.2f}" for error in model)),
             ("model_errors_before_step_ps", " ".join(f"{error:.2f}" for error in unstepped[:step_cycle]))]
    # A cycle without a ring edge near the reference leaves a figure unprinted,
    # so its row fails as unmeasured and the other figures still count.
    figures = []
    try:
        k_model, alpha_model = measure.step_gain(model)
        figures += [("k_model", f"{k_model:.4f}"), ("alpha_model", f"{alpha_model:.4f}")]
    except measure.MeasureError as error:
        notes.append(("k_model", f"not measured, {error}"))
    try:
        gain, memory, balance = measure.sequence_gain(own, step_index, STEP * 1e12)
        transistor = measure.step_deviations(own, step_index, gain, memory, balance)
        notes += [("step_transistor_ps", " ".join(f"{error:.2f}" for error in transistor)),
                  ("sequence_fit", f"gain {gain:.4f}, memory {memory:.4f} and balance {balance:.2f} ps over "
                                   f"the {len(own)} cycles from the settling event")]
        figures += [("balance_transistor_ps", f"{balance:.2f}"),
                    ("step_error_pct", f"{measure.step_difference(transistor, model, STEP * 1e12):.1f}")]
        k_transistor, alpha = measure.step_gain(transistor)
        figures += [("k_transistor", f"{k_transistor:.4f}"), ("alpha", f"{alpha:.4f}")]
        if "k_model" in dict(figures):
            figures.append(("k_ratio", f"{k_transistor / k_model:.3f}"))
        bandwidth = measure.bandwidth_from_gain(k_transistor, 1 / REF_PERIOD, alpha)
        figures.append(("bandwidth_transistor_mhz", f"{bandwidth / 1e6:.3f}"))
    except measure.MeasureError as error:
        notes.append(("k_transistor", f"not measured, {error}"))
    tl.show(f"transistor run started in lock and the model, {STEP * 1e12:g} ps reference step", figures, notes)

    print(f"cpu_s = {tl.cpu_seconds():.0f}")


if __name__ == "__main__":
    tl.run_bench(main, "loop bench")
