#!/usr/bin/env python3
"""Stage bench: the ring with the schematic and with the extracted delay-line stage."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import fit, measure, stage  # noqa: E402


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, extracted = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vdd33 = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD33"])
    except KeyError as error:
        raise stage.StageError(f"{error.args[0]} is not set; run this bench through signoff") from error

    # Both rings, the schematic first. The extracted ring starts from the estimate of the
    # schematic's settled fast run, so that equal stages give equal decks and equal figures.
    schematic, estimates = stage.measure_stage(os.path.join(folder, "schematic"), header,
                                               os.path.join(ROOT, "cells", f"{stage.STAGE}.spice"), vdd, vdd33)
    drawn, _ = stage.measure_stage(os.path.join(folder, "extracted"), header, extracted, vdd, vdd33,
                                   estimate=estimates["high"])

    # per point
    delays = {"schematic": {}, "extracted": {}}
    freqs = {"schematic": {}, "extracted": {}}
    for name, band, vctrl in stage.POINTS:
        for kind, results in (("schematic", schematic), ("extracted", drawn)):
            period, delay = results[name]
            delays[kind][name] = delay["mean"]
            freqs[kind][name] = 1 / period
            print(f"{kind} ring, band {band} at {vctrl} V: period {period * 1e12:.2f} ps, stage 2 delay "
                  f"{delay['rise'] * 1e12:.2f} ps rising and {delay['fall'] * 1e12:.2f} ps falling")
    for name, _, _ in stage.POINTS:
        for kind in ("schematic", "extracted"):
            print(f"{name}_delay_{kind}_ps = {delays[kind][name] * 1e12:.3f}")
            print(f"{name}_freq_{kind}_ghz = {freqs[kind][name] / 1e9:.4f}")

    # factors, each at its worst point
    point, delay_factor = stage.worst(stage.factors(delays["extracted"], delays["schematic"]), largest=True)
    print(f"delay factor worst at {point}")
    print(f"delay_factor = {delay_factor:.4f}")
    point, ring_factor = stage.worst(stage.factors(freqs["extracted"], freqs["schematic"]), largest=False)
    print(f"ring factor worst at {point}")
    print(f"ring_factor = {ring_factor:.4f}")
    print(f"ring_high_ghz = {freqs['extracted']['high'] / 1e9:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")

    # wiring of the extraction, last, so that a schematic in its place fails the run
    wiring = stage.wiring_capacitance(extracted)
    for net in stage.PORT_NETS:
        print(f"wiring_{net}_ff = {wiring[net]:.3f}")
    print(f"wiring_out_difference_ff = {wiring['out_p'] - wiring['out_n']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (stage.StageError, fit.FitError, measure.MeasureError, OSError, ValueError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
