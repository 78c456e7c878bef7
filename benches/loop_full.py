#!/usr/bin/env python3
"""Whole closed transistor loop at 3.2 GHz from preset codes with a phase error, settled and measured on transistors."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import fit, measure, model_run, netlist  # noqa: E402
from foydl import transistor_loop as tl  # noqa: E402
from foydl.transistor_loop import BenchError, RATIO, REF_PERIOD, RING_PERIOD  # noqa: E402

START_OFFSET_V = 0.015
SETTLE_CYCLES, MEASURE_CYCLES = 20, 8
EXTRA = ["v(xdut.vctrl)", "i(vdd)", "i(vdd33)", "v(xload.tail)"]


def closed_loop(setup, codes, start_v, hbts, gates):
    """The whole run: preset through power-up, capture, then the pump settles the loop."""
    _, capture_at = tl.first_capture(tl.FIRST_CAPTURE)
    release = tl.pump_start(capture_at)
    stop = capture_at + (SETTLE_CYCLES + MEASURE_CYCLES + 1) * REF_PERIOD + 0.5e-9
    names = ["ref", "fb", "ring", "sel", "out"]
    fields = tl.base_fields(setup, codes, start_v, stop, "loop.txt", names, EXTRA)
    fields.update({
        "REF_SPEC": tl.reference(tl.REF_FIRST, stop),
        "PRESET_PWL": tl.levels(1, [(release, 0)]),
        **tl.capture_sequence(capture_at),
        "RATINGS": tl.rating_lines(hbts, gates),
    })
    fields["SAVES"] += " " + tl.rating_saves(hbts, gates)
    log = tl.simulate(setup.folder, "loop", tl.deck(fields))

    time, table = tl.read(setup.folder, "loop.txt", names, EXTRA)
    ref = tl.rising(time, table, "ref", capture_at - 0.5e-9)
    if len(ref) < SETTLE_CYCLES + MEASURE_CYCLES + 1:
        raise BenchError(f"loop: {len(ref)} reference edges after capture")
    fb = tl.rising(time, table, "fb")
    sel = tl.differential(table, "sel")
    sel_rises, sel_falls = measure.crossings(time, sel, 0.0), measure.crossings(time, sel, 0.0, rising=False)
    inject = measure.gated(tl.rising(time, table, "ring"), sel_rises, sel_falls)
    out = tl.differential(table, "out")
    measured = ref[-MEASURE_CYCLES - 1:]
    vctrl = measure.sample(time, table["v(xdut.vctrl)"], [edge + REF_PERIOD / 2 for edge in measured[:-1]])
    figures = measure.loop_figures(measured, inject, measure.crossings(time, out, 0.0),
                                   measure.crossings(time, out, 0.0, rising=False), fb, vctrl, RATIO)
    first = measure.own_edge_errors(ref[1:2], fb, RING_PERIOD / 2)[0]
    start_vctrl = measure.sample(time, table["v(xdut.vctrl)"], [release])[0]
    rise_margin, fall_margin = measure.window_margins(measured[:-1], fb, sel_rises, sel_falls, measured[0])
    power = measure.mean_power(time, [table["i(vdd)"], table["i(vdd33)"]], [setup.vdd, setup.vdd33],
                               measured[0], measured[-1])
    tail = [value for moment, value in zip(time, table["v(xload.tail)"]) if measured[0] <= moment <= measured[-1]]
    return {
        "figures": figures, "first_error": first, "start_vctrl": start_vctrl, "vctrl": sum(vctrl) / len(vctrl),
        "margins": (rise_margin, fall_margin), "power": power, "tail": min(tail),
        "ratings": tl.read_ratings(log, hbts, gates),
    }


def main():
    setup = tl.environment()
    tl.spiceinit(setup.folder)
    hbts, gates = tl.rating_nodes(setup.cells)

    codes, _, _, found = tl.settle_and_open_loop(setup, hbts, gates)

    # The preset DAC holds vctrl through power-up at the code nearest 15 mV above
    # the lock value, so the ring starts fast and its first edges come early.
    code = tl.dac_code(found, found["lock_v"] + START_OFFSET_V)
    codes = dict(codes, preset=code)
    run = closed_loop(setup, codes, tl.dac_volts(found, code), hbts, gates)
    figures = run["figures"]
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    tl.show(f"whole closed transistor run, last {MEASURE_CYCLES} of {cycles} reference cycles", [
        ("locked", figures["locked"]),
        ("spe_ps", f"{abs(figures['spe_ps']):.3f}"),
        ("spe_signed_ps", f"{figures['spe_ps']:.3f}"),
        ("dj_pp_ps", f"{figures['dj_pp_ps']:.3f}"),
        ("start_offset_mv", f"{(run['start_vctrl'] - found['lock_v']) * 1e3:.2f}"),
        ("first_error_ps", f"{run['first_error'] * 1e12:.2f}"),
        ("vctrl_v", f"{run['vctrl']:.4f}"),
        ("power_mw", f"{run['power'] * 1e3:.2f}"),
        ("sel_rise_margin_ps", f"{run['margins'][0] * 1e12:.2f}"),
        ("sel_fall_margin_ps", f"{run['margins'][1] * 1e12:.2f}"),
        ("injected_high_ps", f"{figures['injected_high_ps']:.2f}"),
        ("load_tail_v", f"{run['tail']:.4f}")], [
        ("preset_code", codes["preset"]),
        ("counts", " ".join(str(count) for count in figures["counts"])),
        ("errors_ps", " ".join(f"{error:.2f}" for error in figures["errors_ps"])),
        ("own_errors_ps", " ".join(f"{error:.2f}" for error in figures["own_errors_ps"])),
        ("lock_checks", " ".join(f"{name} {passed}" for name, passed in figures["checks"].items()))])

    vce, device = max(found["ratings"][0], run["ratings"][0])
    gate, node = max(found["ratings"][1], run["ratings"][1])
    tl.show(f"open-loop and whole closed transistor runs, whole runs with {tl.RAMP * 1e9:g} ns supply ramps", [
        ("vce_max_v", f"{vce:.4f}"), ("thin_gate_max_v", f"{gate:.4f}")],
        [("worst_hbt", device), ("worst_thin_gate", node)])

    print(f"cpu_s = {tl.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, model_run.ModelError, measure.MeasureError, netlist.NetlistError,
            OSError, KeyError, ValueError) as error:
        print(f"loop_full bench failed: {error}", file=sys.stderr)
        sys.exit(1)
