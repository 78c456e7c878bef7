#!/usr/bin/env python3
"""Model bench: block fits at the corner, then the model's lock, bandwidth and cold-start rows."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import fit, measure, model_run  # noqa: E402

RATIOS = {12: "lock_2g4", 14: "lock_2g8", 16: "lock_3g2_model"}
START_PCT = (2, -2)


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def main():
    try:
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise fit.FitError(f"{error.args[0]} is not set; run this bench through signoff") from error

    # block fits
    params = fit.measure_and_fit(folder, corner)
    print(f"parameter file {params}")
    fitted = cpu_seconds()
    print(f"fit_cpu_s = {fitted:.1f}")

    # cold start at every ratio from both sides
    locks, starts, chosen = {}, [], {}
    for ratio in RATIOS:
        results = []
        for start in START_PCT:
            result = model_run.cold_start(params, ratio, start)
            results.append(result)
            print(f"cold start N = {ratio} from {start:+d} %: locked {result['locked']} in "
                  f"{result['cold_lock_us']:.3f} us, band {result['band']}, icp {result['icp']}, "
                  f"trim {result['trim']}, preset {result['preset']}, cal_fail {result['cal_fail']}")
        locks[ratio] = 1 if all(result["locked"] for result in results) else 0
        chosen[ratio] = results[0]
        starts += results

    # bandwidth at the codes the logic chose
    bandwidths = {}
    for ratio, codes in chosen.items():
        bandwidths[ratio] = model_run.bandwidth(params, ratio, codes["band"], codes["icp"], codes["trim"])
        print(f"N = {ratio}: loop gain K {bandwidths[ratio]['loop_gain_g']:.4f} and memory alpha "
              f"{bandwidths[ratio]['alpha']:.4f} at band {codes['band']}, "
              f"icp {codes['icp']}, trim {codes['trim']}")

    for ratio, name in RATIOS.items():
        print(f"{name} = {locks[ratio]}")
    for ratio in RATIOS:
        print(f"bandwidth_mhz = {bandwidths[ratio]['bandwidth_mhz']:.3f}")
    print(f"cold_lock_us = {model_run.worst_lock_us(starts):.3f}")
    print(f"model_cpu_s = {cpu_seconds() - fitted:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, model_run.ModelError, measure.MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
