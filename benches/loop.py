#!/usr/bin/env python3
"""Loop bench in two runs: the model fitted at this corner settles the loop, and ten cycles on transistors check it."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import measure, model_run  # noqa: E402
from foydl import transistor_loop as tl  # noqa: E402
from foydl.transistor_loop import BenchError, RATIO, REF_PERIOD, RING_PERIOD  # noqa: E402

STEP = 20e-12
STEP_AFTER = 4
COMPARED = 5
# The first edge after capture ends late, because the ring waited at the
# multiplexer, and the detector skips it. The second is the settling event,
# and the four measured cycles start at the third.
FIRST_MEASURED = 3
RAMP = 2e-9
CHARGE_AT = RAMP + 0.3e-9
# The HBTs warm up with a 4.9 ns thermal time constant after the supplies come
# up, so the free-running period is taken from 12 ns.
SEGMENT_START = 12e-9
SEGMENT = REF_PERIOD + RING_PERIOD + 0.1e-9
RELEASE_SETTLE = 1e-9
FINE_BEFORE = 2.2e-9
# vctrl's motion between events is fitted from 2.5 to 4.8 ns after each reference edge
BETWEEN_EVENTS = (2.5e-9, 4.8e-9)
EXTRA = ["v(xdut.vctrl)", "i(vdd)", "i(vdd33)", "v(xload.tail)", "v(skipped)", "v(xdut.xcp.match)"]


def captured_run(setup, codes, params, lock, hbts, gates):
    """One run of the whole deck: a free-running point that sets vctrl to lock, then the captured cycles.

    The counter runs while the ring is free, as it does in lock, and load holds
    it cleared again until capture. The reference steps after the fourth
    measured cycle.
    """
    target = tl.target_period(params, lock)
    code = tl.preset_code(params, lock["vctrl"])
    times = {"charge": CHARGE_AT, "a_start": SEGMENT_START, "a_end": SEGMENT_START + SEGMENT}
    times["release"] = times["a_end"] + 0.1e-9
    times["kick_on"] = times["release"] + RELEASE_SETTLE
    capture_edge, capture_at = tl.first_capture(times["a_end"] + 2 * REF_PERIOD - tl.LOGIC_DELAY + 0.2e-9)
    stop = capture_at + (FIRST_MEASURED - 1 + STEP_AFTER + COMPARED) * REF_PERIOD + 1e-9

    names = ["ref", "fb", "ring", "sel", "out"]
    held = params["preset_lo_v"] + code / 63 * (params["preset_hi_v"] - params["preset_lo_v"])
    slow = tl.slow_node_table(setup, codes)
    times["held"] = held
    times["fine"] = tl.pump_start(capture_at) - FINE_BEFORE
    fields = tl.base_fields(setup, dict(codes, preset=code), held, stop, "cycles.txt", names, EXTRA, ramp=RAMP)
    fields.update({
        "REF_SPEC": tl.reference(tl.REF_FIRST, stop, capture_edge + FIRST_MEASURED + STEP_AFTER, STEP),
        "PRESET_PWL": tl.levels(1, [(times["release"], 0)]),
        **tl.capture_sequence(capture_at, running=(times["a_start"] - 2e-9, times["a_end"] + 0.1e-9)),
        "TRAN": tl.steered_tran(stop, params["ring"][codes["band"]], target, params, times, slow),
        "RATINGS": tl.rating_lines(hbts, gates),
    })
    fields["SAVES"] += " " + tl.rating_saves(hbts, gates)
    log = tl.simulate(setup.folder, "cycles", tl.deck(fields))
    steer = tl.read_steer(log)
    tl.check_steer(steer, params, codes["band"], target)

    time, table = tl.read(setup.folder, "cycles.txt", names, EXTRA)
    if time[-1] < stop - 1e-12:
        raise BenchError(f"cycles: the table ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    ref = tl.rising(time, table, "ref", capture_at - 0.5e-9)
    if len(ref) < FIRST_MEASURED + STEP_AFTER + COMPARED:
        raise BenchError(f"cycles: {len(ref)} reference edges after capture")
    measured = ref[FIRST_MEASURED:FIRST_MEASURED + 1 + STEP_AFTER]
    judged = tl.judge_cycles(setup, time, table, measured)
    skipped = max(value for moment, value in zip(time, table["v(skipped)"]) if moment >= measured[0])
    vctrl = table["v(xdut.vctrl)"]
    pump_on = tl.pump_start(capture_at)
    free = [edge for edge in tl.rising(time, table, "fb") if times["a_start"] <= edge <= times["a_end"]]
    return dict(judged, own=measure.own_edge_errors(ref[FIRST_MEASURED:FIRST_MEASURED + STEP_AFTER + COMPARED],
                                                     judged["fb"], RING_PERIOD / 2),
                skipped_v=skipped, start_v=measure.sample(time, vctrl, [pump_on])[0], code=code, steer=steer,
                match=measure.sample(time, table["v(xdut.xcp.match)"], [pump_on, time[-1]]),
                excursions=measure.cycle_excursions(time, vctrl, measured),
                slopes=measure.slope_between(time, vctrl, measured[:-1], *BETWEEN_EVENTS),
                free_periods=measure.periods(free), ratings=tl.read_ratings(log, hbts, gates))


def steer_lines(cycles, params, band):
    """Figures of the free-running point."""
    steer = cycles["steer"]
    free = cycles["free_periods"]
    half = len(free) // 2
    drift = (sum(free[half:]) / (len(free) - half) - sum(free[:half]) / half) * 1e12 if half else float("nan")
    shown = [("vctrl_lock_v", f"{steer['a_lock']:.5f}"),
             ("deck_over_fit", f"{steer['a_period'] / tl.model_period(params['ring'], band, steer['a_vctrl']):.5f}")]
    notes = [("preset_code_held", cycles["code"]),
             ("ring_period_ps", f"{steer['a_period'] * 1e12:.3f} at {steer['a_vctrl']:.5f} V"),
             ("free_period_drift_ps", f"{drift:.3f} from the first half of the segment to the second"),
             ("kick_ua", f"{steer['kick_current'] * 1e6:.3f} from {steer['v_release']:.5f} V, then "
                         f"{steer['fine_current'] * 1e6:.3f} from {steer['v_fine']:.5f} V")]
    return shown, notes


def main():
    setup = tl.environment()
    tl.spiceinit(setup.folder)
    hbts, gates = tl.rating_nodes(setup.cells)

    codes, params, params_path, lock = tl.settle(setup)

    # ten cycles on transistors, started at the model's lock
    cycles = captured_run(setup, codes, params, lock, hbts, gates)
    shown, notes = steer_lines(cycles, params, codes["band"])
    tl.show("free-running point of the captured transistor run, before capture", shown, notes)
    shown, notes = tl.lock_lines(cycles)
    excursion = max(cycles["excursions"])
    slope = sum(cycles["slopes"]) / len(cycles["slopes"])
    tl.show(f"captured transistor run, {STEP_AFTER} cycles before the phase step", shown + [
        ("start_offset_mv", f"{(cycles['start_v'] - cycles['steer']['a_lock']) * 1e3:.2f}"),
        ("skipped_max_v", f"{cycles['skipped_v']:.3f}"),
        ("vctrl_excursion_mv", f"{excursion * 1e3:.3f}"),
        ("vctrl_slope_mv_per_ns", f"{slope * 1e3 / 1e9:.4f}"),
        ("vctrl_current_na", f"{slope * params['cap_f'] * 1e9:.1f}")], [
        ("pump_match_v", f"{cycles['match'][0]:.4f} at the pump start, {cycles['match'][1]:.4f} at the end, "
                         f"{cycles['steer']['match_lock']:.4f} at the pump's own operating point"),
        ("vctrl_excursions_mv", " ".join(f"{value * 1e3:.3f}" for value in cycles["excursions"]))] + notes)
    tl.show_ratings([cycles["ratings"]], "captured transistor run", RAMP)

    # The model starts at its own lock, and a run with no step is taken off its
    # answer, so only the response to the step is compared.
    own = cycles["own"]
    before = sum(own[:STEP_AFTER]) / STEP_AFTER
    transistor = [(error - before) * 1e12 for error in own[STEP_AFTER:]]
    arguments = (params_path, RATIO, codes["band"], codes["icp"], codes["trim"], lock["vctrl"])
    stepped = model_run.step_response(*arguments, STEP * 1e12, COMPARED)
    unstepped = model_run.step_response(*arguments, 0.0, COMPARED)
    model = [a - b for a, b in zip(stepped, unstepped)]
    notes = [("step_transistor_ps", " ".join(f"{error:.2f}" for error in transistor)),
             ("step_model_ps", " ".join(f"{error:.2f}" for error in model)),
             ("model_error_before_ps", f"{unstepped[0]:.2f}")]
    # A cycle without a ring edge near the reference leaves a figure unprinted,
    # so its row fails as unmeasured and the other figures still count.
    figures = []
    try:
        figures.append(("step_error_pct", f"{measure.step_difference(transistor, model, STEP * 1e12):.1f}"))
    except measure.MeasureError as error:
        notes.append(("step_error_pct", f"not measured, {error}"))
    try:
        k_model, alpha_model = measure.step_gain(model)
        figures += [("k_model", f"{k_model:.4f}"), ("alpha_model", f"{alpha_model:.4f}")]
        k_transistor, alpha = measure.step_gain(transistor)
        figures.append(("alpha", f"{alpha:.4f}"))
        notes.append(("k_transistor_fitted", f"{k_transistor:.4f}"))
        bandwidth = measure.bandwidth_from_gain(k_transistor, 1 / REF_PERIOD)
        figures += [("k_transistor", f"{k_transistor:.4f}"), ("k_ratio", f"{k_transistor / k_model:.3f}"),
                    ("bandwidth_transistor_mhz", f"{bandwidth / 1e6:.3f}")]
    except measure.MeasureError as error:
        notes.append(("k_transistor", f"not measured, {error}"))
    tl.show(f"captured transistor run and the model, {STEP * 1e12:g} ps reference step", figures, notes)

    print(f"cpu_s = {tl.cpu_seconds():.0f}")


if __name__ == "__main__":
    tl.run_bench(main, "loop bench")
