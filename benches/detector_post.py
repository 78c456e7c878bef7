#!/usr/bin/env python3
"""CPU time of the detector bench's run, from ngspice's own count in its log."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))
from foydl import cpu  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(path, errors="replace") as handle:
        print(f"cpu_s = {cpu.ngspice_seconds(handle.read(), 'run.log'):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (cpu.CpuError, OSError) as error:
        print(f"detector post failed: {error}", file=sys.stderr)
        sys.exit(1)
