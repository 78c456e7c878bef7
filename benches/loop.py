#!/usr/bin/env python3
"""Loop bench in two runs: the model fitted at this corner settles the loop, and ten cycles on transistors check it."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import fit, measure, model_run, netlist  # noqa: E402
from foydl import transistor_loop as tl  # noqa: E402
from foydl.transistor_loop import BenchError, RATIO, REF_PERIOD, RING_PERIOD  # noqa: E402

STEP = 20e-12
STEP_AFTER = 4
COMPARED = 5
EXTRA = ["v(xdut.vctrl)", "i(vdd)", "i(vdd33)", "v(xload.tail)", "v(skipped)"]


def ten_cycles(setup, codes, params, found, hbts, gates):
    """Ten reference cycles on the whole deck, captured in lock, with a reference phase step after four."""
    capture_edge, capture_at = tl.first_capture(tl.FIRST_CAPTURE)
    stop = capture_at + (STEP_AFTER + COMPARED) * REF_PERIOD + 0.5e-9
    names = ["ref", "fb", "ring", "sel", "out"]
    code = tl.dac_code(found, found["lock_v"])
    held = tl.dac_volts(found, code)
    # The DAC holds vctrl until the pump starts, because the disabled pump pulls
    # a floating filter by tens of mV within a few ns.
    release = tl.pump_start(capture_at)
    fields = tl.base_fields(setup, dict(codes, preset=code), held, stop, "cycles.txt", names, EXTRA)
    fields.update({
        "REF_SPEC": tl.reference(tl.REF_FIRST, stop, capture_edge + 1 + STEP_AFTER, STEP),
        "PRESET_PWL": tl.levels(1, [(release, 0)]),
        "KICK": tl.kick(release + 0.1e-9, (found["lock_v"] - held) * params["cap_f"]),
        **tl.capture_sequence(capture_at),
        "RATINGS": tl.rating_lines(hbts, gates),
    })
    fields["SAVES"] += " " + tl.rating_saves(hbts, gates)
    log = tl.simulate(setup.folder, "cycles", tl.deck(fields))

    time, table = tl.read(setup.folder, "cycles.txt", names, EXTRA)
    ref = tl.rising(time, table, "ref", capture_at - 0.5e-9)
    if len(ref) < 1 + STEP_AFTER + COMPARED:
        raise BenchError(f"cycles: {len(ref)} reference edges after capture")
    fb = tl.rising(time, table, "fb")
    sel = tl.differential(table, "sel")
    sel_rises, sel_falls = measure.crossings(time, sel, 0.0), measure.crossings(time, sel, 0.0, rising=False)
    inject = measure.gated(tl.rising(time, table, "ring"), sel_rises, sel_falls)
    out = tl.differential(table, "out")
    measured = ref[1:2 + STEP_AFTER]
    vctrl = measure.sample(time, table["v(xdut.vctrl)"], [edge + REF_PERIOD / 2 for edge in measured[:-1]])
    figures = measure.loop_figures(measured, inject, measure.crossings(time, out, 0.0),
                                   measure.crossings(time, out, 0.0, rising=False), fb, vctrl, RATIO)
    own = measure.own_edge_errors(ref[1:1 + STEP_AFTER + COMPARED], fb, RING_PERIOD / 2)
    rise_margin, fall_margin = measure.window_margins(measured[:-1], fb, sel_rises, sel_falls, measured[0])
    power = measure.mean_power(time, [table["i(vdd)"], table["i(vdd33)"]], [setup.vdd, setup.vdd33],
                               measured[0], measured[-1])
    tail = [value for moment, value in zip(time, table["v(xload.tail)"]) if measured[0] <= moment <= measured[-1]]
    skipped = max(value for moment, value in zip(time, table["v(skipped)"]) if moment >= measured[0])
    start = measure.sample(time, table["v(xdut.vctrl)"], [release + 1.3e-9])[0]
    return {
        "figures": figures, "own": own, "vctrl": sum(vctrl) / len(vctrl),
        "margins": (rise_margin, fall_margin), "power": power, "tail": min(tail),
        "skipped_v": skipped, "start_v": start, "preset_code": code,
        "ratings": tl.read_ratings(log, hbts, gates),
    }


def main():
    setup = tl.environment()
    tl.spiceinit(setup.folder)
    hbts, gates = tl.rating_nodes(setup.cells)

    codes, params, params_path, found = tl.settle_and_open_loop(setup, hbts, gates)

    # ten cycles on transistors, started in lock
    cycles = ten_cycles(setup, codes, params, found, hbts, gates)
    figures = cycles["figures"]
    checks = figures["checks"]
    tl.show(f"ten-cycle transistor run, {STEP_AFTER} cycles before the phase step", [
        ("locked", figures["locked"]),
        ("spe_ps", f"{abs(figures['spe_ps']):.3f}"),
        ("spe_signed_ps", f"{figures['spe_ps']:.3f}"),
        ("dj_pp_ps", f"{figures['dj_pp_ps']:.3f}"),
        ("vctrl_v", f"{cycles['vctrl']:.4f}"),
        ("start_offset_mv", f"{(cycles['start_v'] - found['lock_v']) * 1e3:.2f}"),
        ("power_mw", f"{cycles['power'] * 1e3:.2f}"),
        ("sel_rise_margin_ps", f"{cycles['margins'][0] * 1e12:.2f}"),
        ("sel_fall_margin_ps", f"{cycles['margins'][1] * 1e12:.2f}"),
        ("injected_high_ps", f"{figures['injected_high_ps']:.2f}"),
        ("load_tail_v", f"{cycles['tail']:.4f}"),
        ("skipped_max_v", f"{cycles['skipped_v']:.3f}")], [
        ("preset_code_held", cycles["preset_code"]),
        ("counts", " ".join(str(count) for count in figures["counts"])),
        ("errors_ps", " ".join(f"{error:.2f}" for error in figures["errors_ps"])),
        ("own_errors_ps", " ".join(f"{error:.2f}" for error in figures["own_errors_ps"])),
        ("lock_checks", " ".join(f"{name} {passed}" for name, passed in checks.items()))])

    (vce_open, device_open), (gate_open, node_open) = found["ratings"]
    (vce_cycles, device_cycles), (gate_cycles, node_cycles) = cycles["ratings"]
    vce, device = max((vce_open, device_open), (vce_cycles, device_cycles))
    gate, node = max((gate_open, node_open), (gate_cycles, node_cycles))
    tl.show(f"open-loop and ten-cycle transistor runs, whole runs with {tl.RAMP * 1e9:g} ns supply ramps", [
        ("vce_max_v", f"{vce:.4f}"), ("thin_gate_max_v", f"{gate:.4f}")],
        [("worst_hbt", device), ("worst_thin_gate", node)])

    # The model starts at its own lock vctrl, the fitted ring's vctrl for the
    # transistor target, because the fitted ring and the whole deck need not run
    # at the same period at one vctrl. A run with no step is taken off its
    # answer, so only the response to the step is compared.
    own = cycles["own"]
    before = sum(own[:STEP_AFTER]) / STEP_AFTER
    transistor = [(error - before) * 1e12 for error in own[STEP_AFTER:]]
    arguments = (params_path, RATIO, codes["band"], codes["icp"], codes["trim"], found["model_v"])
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
    tl.show(f"ten-cycle transistor run and the model, {STEP * 1e12:g} ps reference step", difference, notes)

    print(f"cpu_s = {tl.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, model_run.ModelError, measure.MeasureError, netlist.NetlistError,
            OSError, KeyError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
