#!/usr/bin/env python3
"""Whole closed transistor loop at 3.2 GHz from preset codes with a phase error, settled and measured on transistors."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import measure  # noqa: E402
from foydl import transistor_loop as tl  # noqa: E402
from foydl.transistor_loop import BenchError, REF_PERIOD, RING_PERIOD  # noqa: E402

START_OFFSET_V = 0.015
SETTLE_CYCLES, MEASURE_CYCLES = 20, 8
EXTRA = ["v(xdut.vctrl)", "i(vdd)", "i(vdd33)", "v(xload.tail)"]


def closed_loop(setup, codes, start_v, hbts, gates):
    """The whole run: preset through power-up, capture, then the pump settles the loop."""
    _, capture_at = tl.first_capture(tl.FIRST_CAPTURE)
    release = tl.pump_start(capture_at)
    stop = capture_at + (SETTLE_CYCLES + MEASURE_CYCLES + 2) * REF_PERIOD + 1e-9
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
    judged = tl.judge_cycles(setup, time, table, ref[-MEASURE_CYCLES - 1:])
    return dict(judged, first_error=measure.own_edge_errors(ref[2:3], judged["fb"], RING_PERIOD / 2)[0],
                start_vctrl=measure.sample(time, table["v(xdut.vctrl)"], [release])[0],
                ratings=tl.read_ratings(log, hbts, gates))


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
    shown, notes = tl.lock_lines(run)
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    tl.show(f"whole closed transistor run, last {MEASURE_CYCLES} of {cycles} reference cycles", shown + [
        ("start_offset_mv", f"{(run['start_vctrl'] - found['lock_v']) * 1e3:.2f}"),
        ("first_error_ps", f"{run['first_error'] * 1e12:.2f}")], [("preset_code", codes["preset"])] + notes)
    tl.show_ratings([found["ratings"], run["ratings"]], "open-loop and whole closed transistor runs")

    print(f"cpu_s = {tl.cpu_seconds():.0f}")


if __name__ == "__main__":
    tl.run_bench(main, "loop_full bench")
