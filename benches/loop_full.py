#!/usr/bin/env python3
"""Whole closed transistor loop at 3.2 GHz from a start off lock, settled and measured on transistors."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import measure  # noqa: E402
from foydl import transistor_loop as tl  # noqa: E402
from foydl.transistor_loop import RING_PERIOD  # noqa: E402

START_OFFSET_V = 0.015
SETTLE_CYCLES, MEASURE_CYCLES = 20, 8


def main():
    setup = tl.environment()
    tl.spiceinit(setup.folder)
    hbts, gates = tl.rating_nodes(setup.cells)
    blocks = tl.gate_blocks(setup.cells)

    codes, params, _, lock = tl.settle(setup)

    # The ring starts 15 mV above its lock vctrl, so its first edges come early.
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    run = tl.captured_run(setup, codes, params, lock, hbts, gates, cycles, offset=START_OFFSET_V, name="loop")
    shown, notes = tl.steer_lines(run, params, codes["band"])
    tl.show("free-running point of the whole closed transistor run, before capture", shown, notes)

    time, table, ref = run["time"], run["table"], run["ref"]
    judged = tl.judge_cycles(setup, time, table, ref[-MEASURE_CYCLES - 1:])
    start_v = measure.sample(time, table["v(xdut.vctrl)"], [run["pump_on"]])[0]
    own = measure.own_edge_errors(ref[1:], judged["fb"], RING_PERIOD / 2)
    shown, notes = tl.lock_lines(judged)
    tl.show(f"whole closed transistor run, last {MEASURE_CYCLES} of {cycles} reference cycles", shown + [
        ("start_offset_mv", f"{(start_v - run['steer']['a_lock']) * 1e3:.2f}")],
        [("own_errors_from_capture_ps", " ".join(f"{error * 1e12:.2f}" for error in own))] + notes)
    tl.show_ratings([run["ratings"]], "whole closed transistor run", blocks=blocks)

    print(f"cpu_s = {tl.cpu_seconds():.0f}")


if __name__ == "__main__":
    tl.run_bench(main, "loop_full bench")
