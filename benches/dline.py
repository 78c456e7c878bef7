#!/usr/bin/env python3
"""The band bench: benches/dline.sp on this corner's models and cells, its log checked, then its figures."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import cpu, fit, measure, spice  # noqa: E402
import dline_post  # noqa: E402

DECK = os.path.join(ROOT, "benches", "dline.sp")
FIGURE = re.compile(r"^[a-z][\w.]* = \S+$")


class BenchError(Exception):
    """A run of the band bench that gave no figures."""


def deck(header, cells):
    """The deck with the corner's header, cells and the kit's standard cells after its title line."""
    with open(DECK) as handle:
        title, _, body = handle.read().partition("\n")
    includes = [f".include {header}", f".include {cells}", f".include {fit.STDCELLS}"]
    return "\n".join([title] + includes + [body.replace("$ROOT", ROOT)])


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    folder = os.environ["SIGNOFF_DIR"]
    spice.spiceinit(folder, BenchError)
    code, log = spice.run(folder, "run", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    for line in log.splitlines():
        if FIGURE.match(line):
            print(line)

    # A transient that stopped is accepted only where the deck noted it and ran it again.
    stopped = spice.retried_stops(log, "run.log")
    for band, vctrl, attempt, moment in stopped:
        print(f"band {band} at {vctrl:.2f} V: try {attempt} stopped at {moment * 1e9:.4f} ns and was run again")
    print(f"stopped_tries = {len(stopped)}")
    if code != 0:
        raise BenchError(f"ngspice exited with {code}, see run.log")
    dline_post.main(folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.LogError, measure.MeasureError, fit.FitError, cpu.CpuError, OSError) as error:
        print(f"dline bench failed: {error}", file=sys.stderr)
        sys.exit(1)
