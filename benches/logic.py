#!/usr/bin/env python3
"""Logic bench: the RTL closed around the block model in Icarus, and the reset test."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases")

# name, plusargs
RUNS = [
    ("cold", ["+n=12", "+start_pct=2"]),
    ("cold", ["+n=12", "+start_pct=-2"]),
    ("cold", ["+n=14", "+start_pct=2"]),
    ("cold", ["+n=14", "+start_pct=-2"]),
    ("cold", ["+n=16", "+start_pct=2"]),
    ("cold", ["+n=16", "+start_pct=-2"]),
    ("band_edge", ["+params=" + os.path.join(CASES, "model_params_band_edge.txt"), "+expect_band=3"]),
    ("skip", []),
    ("relock", []),
    ("half_cycle", []),
    ("standby", []),
    ("ref_stop", ["+level=0"]),
    ("ref_stop", ["+level=1"]),
    ("ref_stop", ["+level=0", "+drift_pct=3"]),
    ("nsel_lock", []),
    ("registers", []),
    ("cal_fail", ["+params=" + os.path.join(CASES, "model_params_no_band.txt")]),
]
DEFAULT_PARAMS = "+params=" + os.path.join(CASES, "model_params_tt.txt")
PENDING = os.path.join(ROOT, "signoff", "pending")

CHECK = re.compile(r"^check (\S+) (pass|FAIL)\b")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    """A simulation that did not run or an output that cannot be read."""


def sources():
    rtl = sorted(os.path.join("rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                 if name.endswith(".sv"))
    model = sorted(os.path.join("model", name) for name in os.listdir(os.path.join(ROOT, "model"))
                   if name.startswith("foydl_") and name.endswith(".sv") and name != "foydl_model_pkg.sv")
    if not rtl or not model:
        raise BenchError("no RTL or model sources found")
    return rtl, [os.path.join("model", "foydl_model_pkg.sv")] + model


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def parse_case(text, name):
    """Failed and passed check names and figures of one case; the run must end with its summary."""
    failed = []
    passed = []
    figures = {}
    summary = None
    done = False
    for line in text.splitlines():
        line = line.strip()
        match = CHECK.match(line)
        if match:
            (failed if match.group(2) == "FAIL" else passed).append(match.group(1))
            continue
        if line == f"case {name} done":
            done = True
            continue
        if line.startswith(f"case {name} failures = "):
            try:
                summary = int(line.rsplit("=", 1)[1])
            except ValueError as error:
                raise BenchError(f"case {name}: garbled summary '{line}'") from error
            continue
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"case {name}: '{line}' is not a number") from error
    if not done or summary is None:
        raise BenchError(f"case {name}: the run ended without its summary")
    if summary != len(failed):
        raise BenchError(f"case {name}: summary says {summary} failures, {len(failed)} checks failed")
    if not passed and not failed:
        raise BenchError(f"case {name}: no checks ran")
    return failed, passed, figures


def pending_keys(path=PENDING):
    """Keys of the pending list: the first word of every line that is not blank or a comment."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the pending list: {error}") from error
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


def count_failures(failed, passed, listed):
    """Failures, listed misses and stale listings over every check of the bench.

    A failed check whose name is a key of the pending list is a listed miss and
    does not count. A listed check that passes everywhere counts as a failure,
    so the list holds exactly what still fails.
    """
    misses = sorted({check for check in failed if check in listed})
    unlisted = [check for check in failed if check not in listed]
    stale = sorted({check for check in passed if check in listed} - set(failed))
    return unlisted, misses, stale


def parse_reset(text):
    """Number of outputs still unknown after reset; both lines must be there."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in ("reset_outputs", "reset_unknown_outputs"):
            try:
                values[match.group(1)] = int(match.group(2))
            except ValueError as error:
                raise BenchError(f"reset test: '{line}' is not a count") from error
    if "reset_outputs" not in values or "reset_unknown_outputs" not in values:
        raise BenchError("reset test: no result printed")
    if values["reset_outputs"] <= 0 or not 0 <= values["reset_unknown_outputs"] <= values["reset_outputs"]:
        raise BenchError(f"reset test: counts out of range {values}")
    return values["reset_unknown_outputs"]


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    rtl, model = sources()

    # builds
    closed_loop = os.path.join(work, "logic.vvp")
    reset = os.path.join(work, "reset.vvp")
    run(["iverilog", "-g2012", "-o", closed_loop] + model + rtl + [os.path.join("tests", "logic", "tb_logic.sv")])
    run(["iverilog", "-g2012", "-o", reset] + rtl + [os.path.join("tests", "logic", "tb_reset.sv")])

    failed_all, passed_all = [], []
    cal_fail_flagged = 0
    cold_lock = []
    for name, arguments in RUNS:
        if not any(argument.startswith("+params=") for argument in arguments):
            arguments = arguments + [DEFAULT_PARAMS]
        text = run(["vvp", "-n", closed_loop, f"+case={name}"] + arguments)
        with open(os.path.join(work, f"{name}{''.join(arguments[:2]).replace('+', '_').replace('/', '_')}.log"),
                  "w") as handle:
            handle.write(text)
        failed, passed, figures = parse_case(text, name)
        for check in failed:
            print(f"failed check: {check} ({' '.join(arguments)})")
        failed_all += failed
        passed_all += passed
        if name == "cal_fail":
            if "cal_fail_flagged" not in figures:
                raise BenchError("case cal_fail: no cal_fail_flagged printed")
            cal_fail_flagged = int(figures["cal_fail_flagged"])
        if "cold_lock_us" in figures:
            cold_lock.append(figures["cold_lock_us"])

    unknown = parse_reset(run(["vvp", "-n", reset]))

    unlisted, misses, stale = count_failures(failed_all, passed_all, pending_keys())
    for check in misses:
        print(f"listed miss: {check} (in signoff/pending)")
    for check in stale:
        print(f"listed in signoff/pending but passes: {check}")
    print(f"failures = {len(unlisted) + len(stale)}")
    print(f"listed_misses = {len(misses)}")
    print(f"cal_fail_flagged = {cal_fail_flagged}")
    print(f"reset_unknown_outputs = {unknown}")
    if cold_lock:
        print(f"cold_lock_us_max = {max(cold_lock):.3f}")
    children = os.times()
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
