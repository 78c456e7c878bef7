#!/usr/bin/env python3
"""Band figures and the memory of the band bench from the tables that its deck writes in a run folder."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))
from foydl import cpu, fit, measure  # noqa: E402

TARGET_GHZ = 3.2


def describe(run):
    if math.isnan(run["freq_ghz"]):
        found = "no edges"
    else:
        found = f"{run['freq_ghz']:.4f} GHz"
    state = "" if run["working"] else ", short"
    return f"band {run['band']} at {run['vctrl_v']:.2f} V: {found}, swing {run['swing_v']:.3f} V{state}"


def main(folder):
    runs = measure.read_band_runs(os.path.join(folder, "bands.csv"))
    count = len({run["band"] for run in runs})
    if count != 16:
        raise measure.MeasureError(f"{count} bands in bands.csv, need 16")
    for run in runs:
        print(describe(run))
    short = measure.short_runs(runs)
    print(f"short_runs = {len(short)}")

    # A short band is dead for the band rows, so they are left unprinted and
    # the script fails after the other figures.
    if not short:
        figures = measure.band_figures(measure.band_table(runs), TARGET_GHZ)
        print(f"band_low_ghz = {figures['band_low_ghz']:.4f}")
        print(f"band_high_ghz = {figures['band_high_ghz']:.4f}")
        print(f"band_overlap_pct = {figures['band_overlap_pct']:.3f}")
        print(f"lock_band = {figures['lock_band']}")
        print(f"kt_ps_per_v = {abs(figures['kt_ps_per_v']):.2f}")
        print(f"lock_vctrl_v = {figures['lock_vctrl_v']:.4f}")

    alpha, points = fit.read_memory(os.path.join(folder, "memory.txt"))
    for low, delay in points:
        print(f"memory point: low phase {low * 1e12:.2f} ps, delay {delay * 1e12:.2f} ps")
    print(f"alpha = {alpha:.4f}")
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        print(f"cpu_s = {cpu.ngspice_seconds(handle.read(), 'run.log'):.1f}")
    if short:
        raise measure.MeasureError(f"{len(short)} runs short of swing, so no band rows")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (measure.MeasureError, fit.FitError, cpu.CpuError, OSError) as error:
        print(f"dline post failed: {error}", file=sys.stderr)
        sys.exit(1)
