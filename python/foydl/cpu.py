"""CPU time of the benches: ngspice's own count in a deck's log, and the table that CI prints."""

import math
import os
import re


class CpuError(Exception):
    """A log that does not say how much CPU its run took."""


ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
PRINTED = re.compile(r"^cpu_s = (\S+)\s*$", re.M)


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise CpuError(f"{where}: not a number: {text}") from error
    if math.isnan(value) or math.isinf(value) or value < 0:
        raise CpuError(f"{where}: {text} is not a CPU time")
    return value


def ngspice_seconds(log, where="log"):
    """CPU seconds of every analysis in one ngspice session, from its last `rusage time` line.

    ngspice counts the analyses' user and system time cumulatively, so the last
    line of the session holds the total.
    """
    found = ANALYSIS.findall(log)
    if not found:
        raise CpuError(f"{where}: no 'Total analysis time' line; the deck must end with rusage time")
    return number(found[-1], where)


def printed_seconds(text, where="log"):
    """The cpu_s figure that a bench printed; exactly one is expected."""
    found = PRINTED.findall(text)
    if len(found) != 1:
        raise CpuError(f"{where}: {len(found)} cpu_s lines, need exactly one")
    return number(found[0], where)


def collect(folder):
    """CPU seconds of each bench run under a signoff run folder, as {run folder: seconds or error text}.

    A run is a folder holding command.log (a command bench) or run.sp (a deck),
    named by its path, such as spec/loop/tt. Its cpu_s is the one printed in
    command.log, run.log or post.log (decks with a post script).
    """
    runs = {}
    for here, _, files in os.walk(folder):
        if "command.log" not in files and "run.sp" not in files:
            continue
        key = os.path.relpath(here, folder).replace(os.sep, "/")
        texts = []
        for name in ("command.log", "run.log", "post.log"):
            if name in files:
                with open(os.path.join(here, name), errors="replace") as handle:
                    texts.append(handle.read())
        try:
            runs[key] = printed_seconds("\n".join(texts), os.path.relpath(here, folder))
        except CpuError as error:
            runs[key] = str(error)
    return runs


def table(runs):
    """Lines of the CPU table and the total in minutes; runs without a figure are listed as such."""
    if not runs:
        raise CpuError("no bench runs found")
    lines = ["| Run | CPU minutes |", "|---|---|"]
    total, missing = 0.0, 0
    for run, value in sorted(runs.items()):
        if isinstance(value, float):
            total += value
            lines.append(f"| {run} | {value / 60:.1f} |")
        else:
            missing += 1
            lines.append(f"| {run} | not printed ({value}) |")
    lines.append(f"total {total / 60:.1f} CPU minutes over {len(runs)} runs, {missing} without a figure")
    return lines, total / 60, missing
