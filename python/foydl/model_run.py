"""Runs of the SystemVerilog model's testbenches, and the figures they print."""

import glob
import math
import os
import re
import subprocess

from foydl import measure

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUNNERS = {"cold_start": "tb_cold_start", "bandwidth": "tb_bandwidth", "step": "tb_step"}
COLD_START_FIGURES = ("locked", "cold_lock_us", "band", "icp", "trim", "preset", "cal_fail", "vctrl_v")
BANDWIDTH_FIGURES = ("bandwidth_mhz", "loop_gain_g")
BANDWIDTH_CYCLES = 30
REFERENCE_HZ = 200e6
# counted for a start that never locks, above the specification's 10 us
NO_LOCK_US = 99.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    """A model build or run that failed, or printed less than it must."""


def sources(runner, root=ROOT):
    """RTL and model files for one runner: packages, the other non-testbench files, then the runner."""
    bench = os.path.join(root, "model", f"{runner}.sv")
    if not os.path.exists(bench):
        raise ModelError(f"no testbench {bench}")
    shared = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    shared += sorted(path for path in glob.glob(os.path.join(root, "model", "*.sv"))
                     if not os.path.basename(path).startswith("tb_"))
    packages = [path for path in shared if path.endswith("_pkg.sv")]
    return packages + [path for path in shared if path not in packages] + [bench]


_built = {}


def build(runner, folder, root=ROOT):
    """Compile a runner with Icarus into folder, once for each folder."""
    key = (runner, os.path.abspath(folder))
    if key in _built:
        return _built[key]
    output = os.path.join(folder, f"{runner}.vvp")
    command = ["iverilog", "-g2012", "-o", output, "-s", runner] + sources(runner, root)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{runner}.build.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(output):
        raise ModelError(f"{runner}: iverilog failed, see {runner}.build.log")
    _built[key] = output
    return output


def run(runner, params, arguments, root=ROOT):
    """Run a runner on a parameter file, in the file's folder; returns what it printed."""
    if not os.path.exists(params):
        raise ModelError(f"no parameter file {params}")
    folder = os.path.dirname(os.path.abspath(params))
    executable = build(runner, folder, root)
    plusargs = [f"+params={os.path.abspath(params)}"] + [f"+{name}={value}" for name, value in arguments.items()]
    result = subprocess.run(["vvp", "-n", executable] + plusargs, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    tag = "_".join(f"{name}{value}" for name, value in arguments.items())
    with open(os.path.join(folder, f"{runner}_{tag}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"^\s*FATAL", text, re.M):
        raise ModelError(f"{runner} {' '.join(plusargs[1:])}: the model stopped, see {runner}_{tag}.log")
    return text


def figures(text, names):
    """The 'name = number' lines of a run; every name must appear once, as a finite number."""
    found = {}
    for name, value in re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", text, re.M):
        if name in names:
            if name in found:
                raise ModelError(f"{name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if math.isnan(value) or math.isinf(value)]
    if bad:
        raise ModelError(f"not finite: {', '.join(bad)}")
    return found


def errors(text, cycles):
    """The 'error_ps k value' lines of a step run, k = 0 .. cycles - 1 each once, in ps."""
    found = {}
    for index, value in re.findall(rf"^\s*error_ps\s+(\d+)\s+({NUMBER})\s*$", text, re.M):
        if int(index) in found:
            raise ModelError(f"error_ps {index} printed twice")
        found[int(index)] = float(value)
    missing = [index for index in range(cycles) if index not in found]
    if missing:
        raise ModelError(f"the model printed no error_ps for cycles {missing[:5]}")
    return [found[index] for index in range(cycles)]


def cold_start(params, n, start_pct, band=None):
    """Cold start from reset at ratio n with the ring start_pct off: locked, cold_lock_us and the chosen codes.

    With a band, the logic runs with manual band set and skips the band search.
    """
    arguments = {"n": n, "start_pct": start_pct}
    if band is not None:
        arguments["band"] = band
    text = run(RUNNERS["cold_start"], params, arguments)
    found = figures(text, COLD_START_FIGURES)
    codes = {name: int(found[name]) for name in ("locked", "band", "icp", "trim", "preset", "cal_fail")}
    return dict(codes, cold_lock_us=found["cold_lock_us"], vctrl_v=found["vctrl_v"])


def bandwidth(params, n, band, icp, trim):
    """Closed-loop bandwidth in MHz, loop gain K and memory alpha at fixed codes, from the answer to a step.

    The errors after the step, less the error before it, are fitted to the loop
    with memory (measure.step_gain), and the bandwidth is that of the slower of
    its two modes.
    """
    text = run(RUNNERS["bandwidth"], params, {"n": n, "band": band, "icp": icp, "trim": trim})
    rest = figures(text, ("error_rest_ps",))["error_rest_ps"]
    deviations = [error - rest for error in errors(text, BANDWIDTH_CYCLES)]
    try:
        gain, memory = measure.step_gain(deviations)
        found = measure.bandwidth_from_gain(gain, REFERENCE_HZ, memory)
    except measure.MeasureError as error:
        raise ModelError(f"{RUNNERS['bandwidth']} at N = {n}, band {band}, icp {icp}: {error}") from error
    return {"bandwidth_mhz": found / 1e6, "loop_gain_g": gain, "alpha": memory}


def step_response(params, n, band, icp, trim, vctrl_v, step_ps, cycles, step_cycle=0):
    """Phase error in ps at each reference cycle from capture, the reference stepped by step_ps from step_cycle on."""
    return step_run(params, n, band, icp, trim, vctrl_v, step_ps, cycles, step_cycle)["errors"]


def step_run(params, n, band, icp, trim, vctrl_v, step_ps, cycles, step_cycle=0):
    """The errors of step_response and vctrl at the end of the run."""
    if not 0 <= step_cycle <= cycles:
        raise ModelError(f"a step at cycle {step_cycle} of {cycles}")
    text = run(RUNNERS["step"], params, {"n": n, "band": band, "icp": icp, "trim": trim,
                                         "vctrl_v": f"{vctrl_v:.6g}", "step_ps": f"{step_ps:.6g}",
                                         "cycles": cycles, "step_cycle": step_cycle})
    return {"errors": errors(text, cycles), "vctrl_end_v": figures(text, ("vctrl_end_v",))["vctrl_end_v"]}


def worst_lock_us(results):
    """Longest cold-start lock time over cold_start results; a start that never locked counts as NO_LOCK_US."""
    if not results:
        raise ModelError("no cold-start results")
    return max(result["cold_lock_us"] if result["locked"] else max(result["cold_lock_us"], NO_LOCK_US)
               for result in results)
