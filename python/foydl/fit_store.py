"""One fit a corner for the benches that need it: the first bench fits, the others take its file."""

import datetime
import fcntl
import glob
import hashlib
import os
import shutil
import sys

from foydl import fit

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STORE = os.path.join(ROOT, "build", "fit")
REPORT_NAME = "fit_report.txt"


def bench_name():
    """The running bench, from its script's name."""
    return os.path.splitext(os.path.basename(sys.argv[0]))[0]


def sources():
    """Every file the fit reads or runs, in a fixed order."""
    names = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
    names += sorted(glob.glob(os.path.join(ROOT, "benches", "model_*.sp")))
    names += [os.path.join(ROOT, "python", "foydl", name) for name in ("fit.py", "measure.py")]
    names.append(fit.STDCELLS)
    return names


def key(corner, header, netlist, supplies):
    """Digest of the corner, its supplies, the header and netlist that signoff wrote, and the fit's sources."""
    digest = hashlib.sha256(f"{corner} {supplies}\n".encode())
    for index, path in enumerate([header, netlist] + sources()):
        try:
            with open(path, "rb") as handle:
                text = handle.read()
        except OSError as error:
            raise fit.FitError(f"cannot read {path} for the fit's key: {error}") from error
        if index < 2:
            # signoff names the bench in a comment line of what it writes
            text = b"\n".join(line for line in text.splitlines() if not line.lstrip().startswith(b"*"))
        digest.update(os.path.basename(path).encode() + b"\n" + text)
    return digest.hexdigest()


def fitted(folder, corner, bench, report=print, store=STORE):
    """Path of the parameter file in folder: fitted here, or copied from an earlier fit of the same inputs.

    A lock file serialises benches that start together, so the second waits for
    the first one's fit and then takes it. A fit that fails leaves nothing behind,
    and the next bench fits again.
    """
    header, netlist, vdd, vdd33 = fit.environment(corner)
    digest = key(corner, header, netlist, f"{vdd:g} {vdd33:g}")
    place = os.path.join(store, f"{corner}-{digest[:16]}")
    os.makedirs(store, exist_ok=True)
    target = os.path.join(folder, fit.PARAMS_NAME)
    with open(place + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = os.path.join(place, fit.PARAMS_NAME)
        if os.path.exists(kept):
            with open(os.path.join(place, REPORT_NAME)) as handle:
                origin, *lines = handle.read().splitlines()
            report(f"fit taken from {origin}: same corner, supplies, header, cells, decks and fit code "
                   f"(sha256 {digest[:16]}); its report follows")
            for line in lines:
                report(line)
            shutil.copyfile(kept, target)
            fit.read_params(target)
            return target

        lines = []

        def keep(line):
            lines.append(line)
            report(line)

        path = fit.measure_and_fit(folder, corner, report=keep)
        when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        partial = place + ".partial"
        shutil.rmtree(partial, ignore_errors=True)
        os.makedirs(partial)
        shutil.copyfile(path, os.path.join(partial, fit.PARAMS_NAME))
        with open(os.path.join(partial, REPORT_NAME), "w") as handle:
            handle.write("\n".join([f"the {bench} bench's run in {folder} at {when}"] + lines) + "\n")
        os.replace(partial, place)
        return path
