#!/usr/bin/env python3
"""Datasheet plots from the last signoff sim runs under build/signoff, written to doc/plots."""

import glob

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import fit, measure  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
PLOTS = os.path.join(ROOT, "doc", "plots")


def newest(pattern):
    """The newest file under a development run (NAME.sim.BENCH) or a whole run (NAME/spec/BENCH)."""
    found = glob.glob(os.path.join(RUNS, pattern)) + glob.glob(os.path.join(RUNS, "*", "spec", pattern.split("/spec/")[-1]))
    return max(found, key=os.path.getmtime) if found else None


def tuning_curves():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    found = False
    for corner, style in (("tt", "-"), ("slow", "--"), ("fast", ":")):
        path = newest(f"*.sim.model*/spec/model*/{corner}/{fit.PARAMS_NAME}")
        if path is None:
            continue
        found = True
        folder = os.path.dirname(path)
        params = fit.read_params(path)
        for band, points in sorted(params["ring"].items()):
            color = f"C{band % 10}"
            axes.plot([v for v, _ in points], [1e-9 / p for _, p in points], style, color=color,
                      label=corner if band == 0 else None)
            measured = [(float(point), fit.point_period(folder, band, point))
                        for point in fit.band_points(band, fit.VCTRL_POINTS, fit.LAW_CHECK_BANDS)]
            axes.plot([v for v, _ in measured], [1e-9 / p for _, p in measured], ".", color=color)
    if not found:
        raise SystemExit("no model run found; run make bench BENCH=model CORNER=tt (slow, fast) first")
    axes.axhline(3.2, color="k", linewidth=0.5)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Bands of the model's ring, law and measured points (schematic)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(PLOTS, "tuning_curves.png"))


def vctrl_plot(pattern, title, name, missing):
    path = newest(pattern)
    if path is None:
        raise SystemExit(missing)
    time, table = measure.read_wrdata(path, ["v(xdut.vctrl)"])
    figure, axes = plt.subplots(figsize=(6, 3), dpi=80)
    axes.plot([t * 1e9 for t in time[::20]], table["v(xdut.vctrl)"][::20])
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("vctrl (V)")
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(os.path.join(PLOTS, name))


if __name__ == "__main__":
    os.makedirs(PLOTS, exist_ok=True)
    tuning_curves()
    vctrl_plot("*.sim.loop_full*/spec/loop_full*/tt/loop.txt", "Lock transient at tt, 3.2 GHz (schematic)",
               "lock_transient.png", "no loop_full run found; run make loop-full CORNER=tt first")
    vctrl_plot("*.sim.loop*/spec/loop*/tt/cycles.txt", "Ten cycles with a 20 ps reference step at tt (schematic)",
               "phase_step.png", "no loop run found; run make loop first")
