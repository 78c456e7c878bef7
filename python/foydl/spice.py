"""ngspice set-up and batch runs for the project's own decks."""

import math
import os
import re
import subprocess

MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(folder, error):
    """One thread and the kit's compiled device models; a missing model raises error."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    for name in MODELS:
        if not os.path.exists(os.path.join(models, name)):
            raise error(f"kit model {name} not found in {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {os.path.join(models, name)}" for name in MODELS]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, text):
    """Write name.sp in folder, run it in batch mode and keep its log as name.log; returns exit code and log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    return result.returncode, log


# Time-step stops that a deck ran again

class LogError(Exception):
    """A log with a failure that its deck did not repair."""


STOP = re.compile(r"timestep too small; time = (\S+?),", re.I)
ABORT = re.compile(r"simulation\(s\) aborted", re.I)
FAILURE = re.compile(r"^\s*error\b|simulation interrupted|doanalyses|timestep too small|aborted", re.I)
RETRY = re.compile(r"^band (\d+) at vctrl (\S+): try (\d+) stopped at (\S+) s of (\S+) s$")


def retried_stops(log, where="log"):
    """The transients that stopped with a time step too small and that the deck noted and ran again.

    Returns (band, vctrl, try, stopped at) for each. Every stop needs its abort
    line and one retry note at the same time. Any other error line, a stop
    without a note or a note without a stop raises LogError.
    """
    stops, aborts, notes = [], 0, []
    for number, line in enumerate(log.splitlines(), start=1):
        retry = RETRY.match(line.strip())
        if retry:
            try:
                notes.append((int(retry.group(1)), float(retry.group(2)), int(retry.group(3)), float(retry.group(4))))
            except ValueError as error:
                raise LogError(f"{where}:{number}: garbled retry note: {line.strip()}") from error
            continue
        stop = STOP.search(line)
        if stop:
            try:
                stops.append(float(stop.group(1)))
            except ValueError as error:
                raise LogError(f"{where}:{number}: garbled stop: {line.strip()}") from error
        elif ABORT.search(line):
            aborts += 1
        elif FAILURE.search(line):
            raise LogError(f"{where}:{number}: {line.strip()}")
    if aborts != len(stops):
        raise LogError(f"{where}: {len(stops)} time-step stops and {aborts} aborted runs")
    left = list(notes)
    for moment in stops:
        match = next((note for note in left if math.isclose(note[3], moment, rel_tol=1e-4)), None)
        if match is None:
            raise LogError(f"{where}: the run that stopped at {moment:.6g} s was not run again")
        left.remove(match)
    if left:
        band, vctrl, attempt, moment = left[0]
        raise LogError(f"{where}: band {band} at {vctrl} V, try {attempt}, is noted as stopped at {moment:.6g} s, "
                       "but the log has no such stop")
    return notes
