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
# The detector skips the first edge after capture and the pump starts at the
# second. The loop then settles from the steered start to its own static phase
# error, at about a quarter of the gap a cycle, so the measured cycles start at
# the tenth edge after capture.
FIRST_MEASURED = 10
COMPARED = 5
EXTRA = ["v(xdut.vctrl)", "i(vdd)", "i(vdd33)", "v(xload.tail)", "v(skipped)", "v(xdut.xcp.match)"]


SEGMENT = REF_PERIOD + RING_PERIOD + 0.1e-9
CLEAR_BEFORE_CAPTURE = 5e-9


def captured_run(setup, codes, params, hbts, gates):
    """One run of the whole deck: two open-loop points that steer vctrl to lock, then the captured cycles.

    The counter runs while the ring is free, as it does in lock, and load holds it
    cleared again for 5 ns before capture. The reference steps after the fourth
    measured cycle.
    """
    target = tl.target_period(params, codes)
    model_v = tl.model_vctrl(params["ring"], codes["band"], target)
    code_a = tl.preset_code(params, model_v)
    times = {"a_start": tl.T_READY, "a_end": tl.T_READY + SEGMENT}
    times["b_start"] = times["a_end"] + tl.DAC_SETTLE
    times["b_end"] = times["b_start"] + SEGMENT
    capture_edge, capture_at = tl.first_capture(
        times["b_end"] + CLEAR_BEFORE_CAPTURE + 2 * REF_PERIOD - tl.LOGIC_DELAY)
    release = tl.pump_start(capture_at)
    times["release"], times["kick_on"] = release, release + 0.1e-9
    stop = capture_at + (FIRST_MEASURED - 1 + STEP_AFTER + COMPARED) * REF_PERIOD + 1e-9

    names = ["ref", "fb", "ring", "sel", "out"]
    held = params["preset_lo_v"] + code_a / 63 * (params["preset_hi_v"] - params["preset_lo_v"])
    fields = tl.base_fields(setup, dict(codes, preset=code_a), held, stop, "cycles.txt", names, EXTRA)
    fields.update({
        "REF_SPEC": tl.reference(tl.REF_FIRST, stop, capture_edge + FIRST_MEASURED + STEP_AFTER, STEP),
        "PRESET_PWL": tl.levels(1, [(release, 0)]),
        **tl.capture_sequence(capture_at, running=(times["a_start"] - 2e-9, times["b_end"] + 0.1e-9)),
        "TRAN": tl.steered_tran(stop, params["ring"][codes["band"]], target, params, times, setup.vdd),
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
    judged = tl.judge_cycles(setup, time, table, ref[FIRST_MEASURED:FIRST_MEASURED + 1 + STEP_AFTER])
    skipped = max(value for moment, value in zip(time, table["v(skipped)"]) if moment >= ref[FIRST_MEASURED])
    start = measure.sample(time, table["v(xdut.vctrl)"], [release + 1.3e-9])[0]
    match = measure.sample(time, table["v(xdut.xcp.match)"], [release, time[-1]])
    return dict(judged, own=measure.own_edge_errors(ref[FIRST_MEASURED:FIRST_MEASURED + STEP_AFTER + COMPARED], judged["fb"],
                                                          RING_PERIOD / 2),
                skipped_v=skipped, start_v=start, code_a=code_a, model_v=model_v, steer=steer, match=match,
                ratings=tl.read_ratings(log, hbts, gates))


def steer_lines(cycles, params, band):
    """Figures of the open-loop points."""
    steer = cycles["steer"]
    shown = [("model_vctrl_v", f"{cycles['model_v']:.4f}"), ("vctrl_lock_v", f"{steer['b_lock']:.4f}"),
             ("deck_over_fit", f"{steer['b_period'] / tl.model_period(params['ring'], band, steer['b_vctrl']):.4f}"),
             ("dac_drift_mv", f"{(steer['v_release'] - steer['b_vctrl']) * 1e3:.2f}")]
    notes = [("preset_codes_held", f"{cycles['code_a']} {steer['code_b']:g}"),
             ("ring_period_ps", f"{steer['a_period'] * 1e12:.3f} at {steer['a_vctrl']:.4f} V, "
                                f"{steer['b_period'] * 1e12:.3f} at {steer['b_vctrl']:.4f} V"),
             ("first_lock_estimate_v", f"{steer['a_lock']:.4f}"),
             ("kick_ua", f"{steer['kick_current'] * 1e6:.3f}")]
    if abs(steer["b_vctrl"] - steer["a_vctrl"]) > 2e-3:
        kt = (steer["b_period"] - steer["a_period"]) / (steer["b_vctrl"] - steer["a_vctrl"])
        shown.append(("kt_ps_per_v", f"{kt * 1e12:.2f}"))
    else:
        notes.append(("kt_ps_per_v", "not measured, the two points hold the same vctrl"))
    return shown, notes


def main():
    setup = tl.environment()
    tl.spiceinit(setup.folder)
    hbts, gates = tl.rating_nodes(setup.cells)

    codes, params, params_path = tl.settle(setup)

    # ten cycles on transistors, steered to lock
    cycles = captured_run(setup, codes, params, hbts, gates)
    shown, notes = steer_lines(cycles, params, codes["band"])
    tl.show("open-loop points of the captured transistor run, before capture", shown, notes)
    shown, notes = tl.lock_lines(cycles)
    tl.show(f"captured transistor run, {STEP_AFTER} cycles before the phase step", shown + [
        ("start_offset_mv", f"{(cycles['start_v'] - cycles['steer']['b_lock']) * 1e3:.2f}"),
        ("skipped_max_v", f"{cycles['skipped_v']:.3f}")], [
        ("pump_match_v", f"{cycles['match'][0]:.4f} at the pump start, {cycles['match'][1]:.4f} at the end")] + notes)
    tl.show_ratings([cycles["ratings"]], "captured transistor run")

    # The model starts at its own lock vctrl, the fitted ring's vctrl for the
    # transistor target, because the fitted ring and the whole deck need not run
    # at the same period at one vctrl. A run with no step is taken off its
    # answer, so only the response to the step is compared.
    own = cycles["own"]
    before = sum(own[:STEP_AFTER]) / STEP_AFTER
    transistor = [(error - before) * 1e12 for error in own[STEP_AFTER:]]
    arguments = (params_path, RATIO, codes["band"], codes["icp"], codes["trim"], cycles["model_v"])
    stepped = model_run.step_response(*arguments, STEP * 1e12, COMPARED)
    unstepped = model_run.step_response(*arguments, 0.0, COMPARED)
    model = [a - b for a, b in zip(stepped, unstepped)]
    notes = [("step_transistor_ps", " ".join(f"{error:.2f}" for error in transistor)),
             ("step_model_ps", " ".join(f"{error:.2f}" for error in model)),
             ("model_error_before_ps", f"{unstepped[0]:.2f}")]
    # A cycle without a ring edge near the reference leaves step_error_pct
    # unprinted, so its row fails as unmeasured and the other figures still count.
    try:
        difference = [("step_error_pct", f"{measure.step_difference(transistor, model, STEP * 1e12):.1f}")]
    except measure.MeasureError as error:
        difference, notes = [], notes + [("step_error_pct", f"not measured, {error}")]
    tl.show(f"captured transistor run and the model, {STEP * 1e12:g} ps reference step", difference, notes)

    print(f"cpu_s = {tl.cpu_seconds():.0f}")


if __name__ == "__main__":
    tl.run_bench(main, "loop bench")
